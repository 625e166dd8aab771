// ----------------------------------------------------------------------------
// gmid/lookup.rs    Interpolated gm/ID and npn13G2 lookups
// ----------------------------------------------------------------------------

use std::ops::Div;
use std::path::{Path, PathBuf};

use uom::si::capacitance::femtofarad;
use uom::si::electric_current::{ampere, microampere};
use uom::si::electric_potential::volt;
use uom::si::f64::{
    Capacitance, ElectricCurrent, ElectricPotential, Frequency, Length, Ratio, TemperatureInterval,
    ThermodynamicTemperature,
};
use uom::si::frequency::hertz;
use uom::si::length::micrometer;
use uom::si::ratio::ratio;
use uom::si::temperature_interval::kelvin as kelvin_interval;
use uom::si::thermodynamic_temperature::degree_celsius;

use crate::limits::Corner;

use super::error::TableError;
use super::plan::Device;
use super::table::{mos_path, npn_path, MosRow, MosTable, NpnRow, NpnTable};

// ============================================================================
// Quantities
// ============================================================================

pub type CurrentPerWidth     = <ElectricCurrent as Div<Length>>::Output;
pub type CapacitancePerWidth = <Capacitance as Div<Length>>::Output;
pub type PerVolt             = <Ratio as Div<ElectricPotential>>::Output;
pub type VoltsPerKelvin      = <ElectricPotential as Div<TemperatureInterval>>::Output;

fn micrometre() -> Length {
    Length::new::<micrometer>(1.0)
}

fn one_volt() -> ElectricPotential {
    ElectricPotential::new::<volt>(1.0)
}

pub fn per_volt(value: f64) -> PerVolt {
    Ratio::new::<ratio>(value) / one_volt()
}

pub fn in_per_volt(value: PerVolt) -> f64 {
    (value * one_volt()).get::<ratio>()
}

pub fn microamperes_per_micrometre(value: f64) -> CurrentPerWidth {
    ElectricCurrent::new::<microampere>(value) / micrometre()
}

pub fn in_microamperes_per_micrometre(value: CurrentPerWidth) -> f64 {
    (value * micrometre()).get::<microampere>()
}

pub fn femtofarads_per_micrometre(value: f64) -> CapacitancePerWidth {
    Capacitance::new::<femtofarad>(value) / micrometre()
}

pub fn in_femtofarads_per_micrometre(value: CapacitancePerWidth) -> f64 {
    (value * micrometre()).get::<femtofarad>()
}

pub fn volts_per_kelvin(value: f64) -> VoltsPerKelvin {
    ElectricPotential::new::<volt>(value) / TemperatureInterval::new::<kelvin_interval>(1.0)
}

pub fn in_volts_per_kelvin(value: VoltsPerKelvin) -> f64 {
    (value * TemperatureInterval::new::<kelvin_interval>(1.0)).get::<volt>()
}

/// One interpolated MOS bias point
#[derive(Clone, Copy, Debug)]
pub struct MosPoint {
    pub vgs:           ElectricPotential,
    pub id_per_width:  CurrentPerWidth,
    pub gm_id:         PerVolt,
    pub gm_gds:        Ratio,
    pub cgg_per_width: CapacitancePerWidth,
    pub cgd_per_width: CapacitancePerWidth,
    pub ft:            Frequency,
}

/// One interpolated npn13G2 point; slopes are against temperature
#[derive(Clone, Copy, Debug)]
pub struct NpnPoint {
    pub vbe_one:    ElectricPotential,
    pub vbe_eight:  ElectricPotential,
    pub dvbe:       ElectricPotential,
    pub vbe_slope:  VoltsPerKelvin,
    pub dvbe_slope: VoltsPerKelvin,
}

// ============================================================================
// Store
// ============================================================================

/// The tables under one folder, for the corners of the limits file
#[derive(Clone, Debug)]
pub struct Tables {
    root:    PathBuf,
    corners: Vec<String>,
}

impl Tables {
    pub fn open(root: &Path, corners: &[Corner]) -> Tables {
        Tables { root: root.to_path_buf(), corners: corners.iter().map(|corner| corner.name.clone()).collect() }
    }

    fn corner(&self, corner: &str) -> Result<(), TableError> {
        if self.corners.iter().any(|known| known == corner) {
            Ok(())
        } else {
            Err(TableError::UnknownCorner { corner: corner.to_string(), known: self.corners.clone() })
        }
    }

    pub fn mos(&self, device: &str, corner: &str) -> Result<MosTable, TableError> {
        let device = Device::parse(device)?;
        self.corner(corner)?;
        MosTable::read(&mos_path(&self.root, device, corner), device, corner)
    }

    pub fn npn(&self, corner: &str) -> Result<NpnTable, TableError> {
        self.corner(corner)?;
        NpnTable::read(&npn_path(&self.root, corner), corner)
    }
}

// ============================================================================
// Brackets
// ============================================================================

/// Two neighbouring grid indices and the weight of the upper one
#[derive(Clone, Copy, Debug, PartialEq)]
struct Bracket {
    low:    usize,
    high:   usize,
    weight: f64,
}

impl Bracket {
    /// Indices with non-zero weights
    fn terms(self) -> Vec<(usize, f64)> {
        [(self.low, 1.0 - self.weight), (self.high, self.weight)]
            .into_iter()
            .filter(|(_, weight)| *weight > 0.0)
            .collect()
    }
}

/// Brackets `value` on a rising axis, in the logarithm where `logarithmic`.
fn bracket(axis: &[f64], value: f64, logarithmic: bool) -> Option<Bracket> {
    let map = |x: f64| if logarithmic { x.ln() } else { x };
    let first = *axis.first()?;
    let last = *axis.last()?;
    if !(value >= first && value <= last) {
        return None;
    }
    if axis.len() == 1 {
        return Some(Bracket { low: 0, high: 0, weight: 0.0 });
    }
    let low = axis.windows(2).position(|pair| value <= pair[1]).expect("value lies on the axis");
    let weight = (map(value) - map(axis[low])) / (map(axis[low + 1]) - map(axis[low]));
    Some(Bracket { low, high: low + 1, weight })
}

fn out_of_range(path: &str, quantity: String, value: f64, axis: &[f64], unit: &'static str) -> TableError {
    TableError::OutOfRange {
        path: path.to_string(),
        quantity,
        value,
        low: axis.first().copied().unwrap_or(f64::NAN),
        high: axis.last().copied().unwrap_or(f64::NAN),
        unit,
    }
}

// ============================================================================
// Curves
// ============================================================================

/// A point on one VGS curve: VGS and the measured columns
#[derive(Clone, Copy, Debug, PartialEq)]
struct CurvePoint {
    vgs:      f64,
    measured: [f64; 6],
}

fn between(low: &MosRow, high: &MosRow, weight: f64) -> CurvePoint {
    let (first, second) = (low.measured(), high.measured());
    let mut measured = [0.0; 6];
    for index in 0..6 {
        measured[index] = (first[index].ln() * (1.0 - weight) + second[index].ln() * weight).exp();
    }
    CurvePoint { vgs: low.vgs + (high.vgs - low.vgs) * weight, measured }
}

fn curve_name(curve: &[MosRow]) -> String {
    format!("l {} um, vds {} V", curve[0].length_um, curve[0].vds)
}

/// The point where gm/ID falls through `target`, searched from the curve's
/// greatest gm/ID towards strong inversion. A second crossing of the same
/// level after the first makes the answer ambiguous, and is refused.
fn solve_gm_id(curve: &[MosRow], target: f64, path: &str) -> Result<CurvePoint, TableError> {
    let peak = greatest_gm_id(curve);
    let span = &curve[peak..];
    let limits = [span[span.len() - 1].gm_id, curve[peak].gm_id];
    let outside = || out_of_range(path, format!("gm/ID at {}", curve_name(curve)), target, &limits, "1/V");
    if target.is_nan() || target > curve[peak].gm_id {
        return Err(outside());
    }
    if span.len() == 1 {
        return if target == curve[peak].gm_id { Ok(between(&curve[peak], &curve[peak], 0.0)) } else { Err(outside()) };
    }
    let crossing = span.windows(2).position(|pair| pair[0].gm_id >= target && target >= pair[1].gm_id).ok_or_else(outside)?;

    // A rise back through the target after the crossing
    let after = &span[crossing + 1..];
    if let Some(rise) = after.windows(2).position(|pair| pair[1].gm_id > pair[0].gm_id && pair[1].gm_id > target) {
        let row = &after[rise + 1];
        return Err(TableError::NotMonotonic {
            path:    path.to_string(),
            line:    row.line,
            message: format!(
                "at {} gm/ID falls through {target} 1/V at VGS {} V and rises to {} 1/V at VGS {} V",
                curve_name(curve),
                span[crossing].vgs,
                row.gm_id,
                row.vgs
            ),
        });
    }
    let (low, high) = (&span[crossing], &span[crossing + 1]);
    let weight = if low.gm_id == high.gm_id { 0.0 } else { (low.gm_id / target).ln() / (low.gm_id / high.gm_id).ln() };
    Ok(between(low, high, weight))
}

/// Index of the greatest gm/ID, the first of equal ones
fn greatest_gm_id(curve: &[MosRow]) -> usize {
    let mut best = 0;
    for (index, row) in curve.iter().enumerate() {
        if row.gm_id > curve[best].gm_id {
            best = index;
        }
    }
    best
}

fn solve_vgs(curve: &[MosRow], vgs: f64, path: &str) -> Result<CurvePoint, TableError> {
    let axis: Vec<f64> = curve.iter().map(|row| row.vgs).collect();
    let found = bracket(&axis, vgs, false)
        .ok_or_else(|| out_of_range(path, format!("VGS at {}", curve_name(curve)), vgs, &axis, "V"))?;
    Ok(between(&curve[found.low], &curve[found.high], found.weight))
}

// ============================================================================
// MOS lookups
// ============================================================================

impl MosTable {
    /// The bias point of gm/ID at a length and VDS
    pub fn at_gm_id(&self, length: Length, gm_id: PerVolt, vds: ElectricPotential) -> Result<MosPoint, TableError> {
        let target = in_per_volt(gm_id);
        self.interpolate(length, vds, |curve| solve_gm_id(curve, target, &self.path))
    }

    /// The bias point of VGS at a length and VDS
    pub fn at_vgs(&self, length: Length, vgs: ElectricPotential, vds: ElectricPotential) -> Result<MosPoint, TableError> {
        let vgs = vgs.get::<volt>();
        self.interpolate(length, vds, |curve| solve_vgs(curve, vgs, &self.path))
    }

    /// The bias point that carries a current density at a length and VDS,
    /// found by bisection on VGS over the span that every bracketing curve
    /// holds. ID/W rises with VGS on every curve of the tables.
    pub fn at_current_density(&self, length: Length, id_per_width: CurrentPerWidth, vds: ElectricPotential) -> Result<MosPoint, TableError> {
        let target = in_microamperes_per_micrometre(id_per_width);
        let (microns, volts) = (length.get::<micrometer>(), vds.get::<volt>());
        let (length_bracket, vds_bracket) = self.brackets(length, vds)?;
        let (mut low, mut high) = (f64::NEG_INFINITY, f64::INFINITY);
        for (length_index, _) in length_bracket.terms() {
            for (vds_index, _) in vds_bracket.terms() {
                let curve = self.curve(length_index, vds_index);
                low = low.max(curve[0].vgs);
                high = high.min(curve[curve.len() - 1].vgs);
            }
        }
        let density = |vgs: f64| -> Result<f64, TableError> {
            Ok(in_microamperes_per_micrometre(self.at_vgs(length, ElectricPotential::new::<volt>(vgs), vds)?.id_per_width))
        };
        let (least, greatest) = (density(low)?, density(high)?);
        if !(target >= least && target <= greatest) {
            return Err(TableError::OutOfRange {
                path:     self.path.clone(),
                quantity: format!("ID/W at l {microns} um, vds {volts} V"),
                value:    target,
                low:      least,
                high:     greatest,
                unit:     "uA/um",
            });
        }
        for _ in 0..60 {
            let middle = 0.5 * (low + high);
            if density(middle)? < target {
                low = middle;
            } else {
                high = middle;
            }
        }
        self.at_vgs(length, ElectricPotential::new::<volt>(0.5 * (low + high)), vds)
    }

    /// The grid brackets of a length, in its logarithm, and of a VDS
    fn brackets(&self, length: Length, vds: ElectricPotential) -> Result<(Bracket, Bracket), TableError> {
        let microns = length.get::<micrometer>();
        let volts = vds.get::<volt>();
        let length_bracket = bracket(&self.lengths, microns, true)
            .ok_or_else(|| out_of_range(&self.path, "length".to_string(), microns, &self.lengths, "um"))?;
        let vds_bracket = bracket(&self.vds, volts, false)
            .ok_or_else(|| out_of_range(&self.path, "VDS".to_string(), volts, &self.vds, "V"))?;
        Ok((length_bracket, vds_bracket))
    }

    /// Interpolates in the logarithm of length and linearly in VDS: VGS as
    /// it is, the positive columns in their logarithm.
    fn interpolate(
        &self,
        length: Length,
        vds: ElectricPotential,
        solve: impl Fn(&[MosRow]) -> Result<CurvePoint, TableError>,
    ) -> Result<MosPoint, TableError> {
        let (length_bracket, vds_bracket) = self.brackets(length, vds)?;

        let mut vgs = 0.0;
        let mut logs = [0.0; 6];
        for (length_index, length_weight) in length_bracket.terms() {
            for (vds_index, vds_weight) in vds_bracket.terms() {
                let point = solve(self.curve(length_index, vds_index))?;
                let weight = length_weight * vds_weight;
                vgs += weight * point.vgs;
                for (sum, value) in logs.iter_mut().zip(point.measured) {
                    *sum += weight * value.ln();
                }
            }
        }
        let [id_per_width, gm_id, gm_gds, cgg_width, cgd_width, ft] = logs.map(f64::exp);
        Ok(MosPoint {
            vgs:           ElectricPotential::new::<volt>(vgs),
            id_per_width:  microamperes_per_micrometre(id_per_width),
            gm_id:         per_volt(gm_id),
            gm_gds:        Ratio::new::<ratio>(gm_gds),
            cgg_per_width: femtofarads_per_micrometre(cgg_width),
            cgd_per_width: femtofarads_per_micrometre(cgd_width),
            ft:            Frequency::new::<hertz>(ft),
        })
    }
}

// ============================================================================
// npn13G2 lookups
// ============================================================================

impl NpnTable {
    /// VBE of one unit and of eight, and their slopes, at a diode current
    /// into each and a temperature. Currents interpolate in their logarithm.
    pub fn at(&self, current: ElectricCurrent, temperature: ThermodynamicTemperature) -> Result<NpnPoint, TableError> {
        let amperes = current.get::<ampere>();
        let celsius = temperature.get::<degree_celsius>();
        let current_bracket = bracket(&self.currents, amperes, true)
            .ok_or_else(|| out_of_range(&self.path, "current".to_string(), amperes, &self.currents, "A"))?;
        let temperature_bracket = bracket(&self.temperatures, celsius, false)
            .ok_or_else(|| out_of_range(&self.path, "temperature".to_string(), celsius, &self.temperatures, "C"))?;

        // Values and central-difference slopes at the grid temperatures
        let value = |temperature_index: usize, pick: fn(&NpnRow) -> f64| {
            current_bracket
                .terms()
                .iter()
                .map(|(current_index, weight)| weight * pick(self.row(temperature_index, *current_index)))
                .sum::<f64>()
        };
        let slope = |temperature_index: usize, pick: fn(&NpnRow) -> f64| {
            let below = temperature_index.saturating_sub(1);
            let above = (temperature_index + 1).min(self.temperatures.len() - 1);
            (value(above, pick) - value(below, pick)) / (self.temperatures[above] - self.temperatures[below])
        };
        let blend = |at: &dyn Fn(usize) -> f64| {
            temperature_bracket.terms().iter().map(|(index, weight)| weight * at(*index)).sum::<f64>()
        };
        let one: fn(&NpnRow) -> f64 = |row| row.vbe_one;
        let eight: fn(&NpnRow) -> f64 = |row| row.vbe_eight;
        let difference: fn(&NpnRow) -> f64 = |row| row.dvbe;
        Ok(NpnPoint {
            vbe_one:    ElectricPotential::new::<volt>(blend(&|index| value(index, one))),
            vbe_eight:  ElectricPotential::new::<volt>(blend(&|index| value(index, eight))),
            dvbe:       ElectricPotential::new::<volt>(blend(&|index| value(index, difference))),
            vbe_slope:  volts_per_kelvin(blend(&|index| slope(index, one))),
            dvbe_slope: volts_per_kelvin(blend(&|index| slope(index, difference))),
        })
    }
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;

    fn row(vgs: f64, gm_id: f64) -> MosRow {
        MosRow {
            line: (vgs * 100.0) as usize + 10,
            length_um: 1.0,
            vds: 0.6,
            vgs,
            id_per_width: 1.0 + vgs,
            gm_id,
            gm_gds: 50.0,
            cgg_width: 1.0,
            cgd_width: 0.3,
            ft: 1e9,
        }
    }

    fn curve(values: &[f64]) -> Vec<MosRow> {
        values.iter().enumerate().map(|(index, gm_id)| row(index as f64 * 0.1, *gm_id)).collect()
    }

    #[test]
    fn brackets_inside_at_and_just_past_the_ends() {
        let axis = [1.0, 2.0, 4.0];
        assert_eq!(bracket(&axis, 1.0, false), Some(Bracket { low: 0, high: 1, weight: 0.0 }));
        assert_eq!(bracket(&axis, 4.0, false), Some(Bracket { low: 1, high: 2, weight: 1.0 }));
        assert_eq!(bracket(&axis, 3.0, false), Some(Bracket { low: 1, high: 2, weight: 0.5 }));
        let geometric = bracket(&axis, 8f64.sqrt(), true).expect("inside");
        assert!((geometric.weight - 0.5).abs() < 1e-12);
        assert_eq!(bracket(&axis, 1.0 - 1e-9, false), None);
        assert_eq!(bracket(&axis, 4.0 + 1e-9, false), None);
        assert_eq!(bracket(&axis, f64::NAN, false), None);
        assert_eq!(bracket(&[], 1.0, false), None);
    }

    #[test]
    fn greatest_gm_id_in_both_orders() {
        assert_eq!(greatest_gm_id(&curve(&[30.0, 20.0, 25.0, 10.0])), 0);
        assert_eq!(greatest_gm_id(&curve(&[25.0, 20.0, 30.0, 10.0])), 2);
        assert_eq!(greatest_gm_id(&curve(&[28.0, 28.0, 10.0])), 0);
    }

    #[test]
    fn crossing_is_searched_from_the_peak() {
        // Leakage lowers gm/ID below the peak at the lowest VGS.
        let leaky = curve(&[20.0, 30.0, 25.0, 15.0, 5.0]);
        let point = solve_gm_id(&leaky, 20.0, "t").expect("one crossing after the peak");
        let weight = (25f64 / 20.0).ln() / (25f64 / 15.0).ln();
        assert!((point.vgs - (0.2 + 0.1 * weight)).abs() < 1e-12, "{}", point.vgs);
        assert!((point.measured[1] - 20.0).abs() < 1e-12);
    }

    #[test]
    fn second_crossing_is_refused_with_its_row() {
        let bumped = curve(&[30.0, 20.0, 10.0, 14.0, 5.0]);
        match solve_gm_id(&bumped, 12.0, "t") {
            Err(TableError::NotMonotonic { line, .. }) => assert_eq!(line, bumped[3].line),
            other => panic!("expected a refusal, got {other:?}"),
        }

        // The same bump below the level asked for is no ambiguity.
        let point = solve_gm_id(&bumped, 25.0, "t").expect("single crossing");
        assert!(point.vgs > 0.0 && point.vgs < 0.1);
        assert!((point.measured[1] - 25.0).abs() < 1e-12);
    }

    #[test]
    fn gm_id_just_past_each_end_is_refused() {
        let plain = curve(&[30.0, 20.0, 10.0]);
        assert!(solve_gm_id(&plain, 30.0, "t").is_ok());
        assert!(matches!(solve_gm_id(&plain, 30.000001, "t"), Err(TableError::OutOfRange { .. })));
        assert!(solve_gm_id(&plain, 10.0, "t").is_ok());
        assert!(matches!(solve_gm_id(&plain, 9.999999, "t"), Err(TableError::OutOfRange { .. })));
        assert!(matches!(solve_gm_id(&plain, f64::NAN, "t"), Err(TableError::OutOfRange { .. })));
    }

    #[test]
    fn positive_columns_interpolate_geometrically() {
        let mut low = row(0.0, 20.0);
        let mut high = row(0.1, 10.0);
        low.id_per_width = 1.0;
        high.id_per_width = 4.0;
        let point = between(&low, &high, 0.5);
        assert!((point.measured[0] - 2.0).abs() < 1e-12);
        assert!((point.vgs - 0.05).abs() < 1e-12);
    }

    #[test]
    fn quantities_round_trip() {
        assert!((in_per_volt(per_volt(12.5)) - 12.5).abs() < 1e-12);
        assert!((in_microamperes_per_micrometre(microamperes_per_micrometre(3.0)) - 3.0).abs() < 1e-12);
        assert!((in_femtofarads_per_micrometre(femtofarads_per_micrometre(1.5)) - 1.5).abs() < 1e-12);
        assert!((in_volts_per_kelvin(volts_per_kelvin(-1.4e-3)) + 1.4e-3).abs() < 1e-15);
    }
}
