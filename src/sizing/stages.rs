// ----------------------------------------------------------------------------
// sizing/stages.rs    Device sizes of every ldo12 stage
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use uom::si::electric_current::ampere;
use uom::si::electric_potential::volt;
use uom::si::f64::{ElectricCurrent, ElectricPotential, Length, ThermodynamicTemperature};
use uom::si::length::nanometer;
use uom::si::ratio::ratio as unity;
use uom::si::thermodynamic_temperature::degree_celsius;

use crate::cells::bgr_core::ArrayPlan;
use crate::gmid::lookup::{in_femtofarads_per_micrometre, in_microamperes_per_micrometre, in_per_volt, microamperes_per_micrometre, per_volt};
use crate::gmid::{MosTable, NpnTable, Tables};
use crate::limits::Corner;

use super::equations::{
    charge_time, combined, degenerated_sigma, mirror_sigma, npn_pair_sigma, pair_sigma, release_fraction, release_slew_time, rest_sigma, width_for,
};
use super::kit::{self, fingers, HV_NMOS_BETA, HV_NMOS_VT, HV_PMOS_BETA, HV_PMOS_VT};
use super::spec::{metres, DesignSpec, Limits};
use super::SizingError;

pub const PMOS: &str = "sg13_hv_pmos";
pub const NMOS: &str = "sg13_hv_nmos";

// Searches over finger counts stop here; each finger is 5 µm.
const FINGERS_LARGEST: u32 = 60;

// VDS at which each kind of device is looked up
pub const MIRROR_VDS:  f64 = 0.3;
pub const STAGE_VDS:   f64 = 0.6;
pub const CASCODE_VDS: f64 = 1.0;

// Divider ratio from VOUT to FB
pub const FEEDBACK: f64 = 0.5;

// Degenerated mirrors on the first gate line: A, B, R2 and the copy that
// feeds the second gate line
const GATE_LINE_MIRRORS: u32 = 4;

// ============================================================================
// Devices
// ============================================================================

/// One MOS size on the kit's grid
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mos {
    pub device:       &'static str,
    pub fingers:      u32,
    pub finger_width: i64,
    pub length:       i64,
}

/// Small-signal values of a device at a bias, in SI units
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub vgs:   f64,
    pub gm_id: f64,
    pub gm:    f64,
    pub gds:   f64,
    pub cgg:   f64,
    pub cgd:   f64,
}

impl Mos {
    pub fn new(device: &'static str, width_nanometres: f64, length_nanometres: i64) -> Mos {
        let (count, finger_width) = fingers(width_nanometres);
        Mos { device, fingers: count, finger_width, length: length_nanometres }
    }

    pub fn width(&self) -> f64 {
        self.fingers as f64 * self.finger_width as f64 * 1e-9
    }

    /// The same width in a multiple of four fingers, so that four matched
    /// devices interleaved over one or two rows share one centre
    pub fn in_fours(&self) -> Mos {
        if self.fingers % 4 == 0 {
            return *self;
        }
        let fingers = self.fingers.div_ceil(4) * 4;
        let total = self.fingers as i64 * self.finger_width;
        let finger_width = (total / fingers as i64 + kit::FINGER_GRID / 2) / kit::FINGER_GRID * kit::FINGER_GRID;
        Mos { device: self.device, fingers, finger_width, length: self.length }
    }

    pub fn length_metres(&self) -> f64 {
        self.length as f64 * 1e-9
    }

    pub fn area(&self) -> f64 {
        self.width() * self.length_metres()
    }

    fn uom_length(&self) -> Length {
        Length::new::<nanometer>(self.length as f64)
    }

    /// Bias at a drain current and VDS, from the device's table
    pub fn at(&self, table: &MosTable, current: f64, vds: f64) -> Result<Bias, SizingError> {
        let density = microamperes_per_micrometre(current / self.width());
        let point = table.at_current_density(self.uom_length(), density, ElectricPotential::new::<volt>(vds))?;
        Ok(self.bias(point, current))
    }

    /// Bias at a VGS and VDS, with the current it carries
    pub fn at_vgs(&self, table: &MosTable, vgs: f64, vds: f64) -> Result<(Bias, f64), SizingError> {
        let point = table.at_vgs(self.uom_length(), ElectricPotential::new::<volt>(vgs), ElectricPotential::new::<volt>(vds))?;
        let current = in_microamperes_per_micrometre(point.id_per_width) * self.width();
        Ok((self.bias(point, current), current))
    }

    fn bias(&self, point: crate::gmid::MosPoint, current: f64) -> Bias {
        let gm_id = in_per_volt(point.gm_id);
        let gm = gm_id * current;
        Bias {
            vgs:   point.vgs.get::<volt>(),
            gm_id,
            gm,
            gds:   gm / point.gm_gds.get::<unity>(),
            cgg:   in_femtofarads_per_micrometre(point.cgg_per_width) * 1e-9 * self.width(),
            cgd:   in_femtofarads_per_micrometre(point.cgd_per_width) * 1e-9 * self.width(),
        }
    }

    /// The device that carries a current at a gm/ID
    pub fn for_gm_id(device: &'static str, table: &MosTable, length: f64, current: f64, gm_id: f64, vds: f64) -> Result<Mos, SizingError> {
        let point = table.at_gm_id(Length::new::<nanometer>(length * 1e9), per_volt(gm_id), ElectricPotential::new::<volt>(vds))?;
        let density = in_microamperes_per_micrometre(point.id_per_width);
        Ok(Mos::new(device, current / density * 1e9, nanometres(length)))
    }

    /// A copy of this device scaled to another current at the same bias
    pub fn scaled(&self, ratio: f64) -> Mos {
        Mos::new(self.device, self.width() * ratio * 1e9, self.length)
    }

    /// A copy scaled so that it carries at least the scaled current
    pub fn scaled_up(&self, ratio: f64) -> Mos {
        let width = self.width() * ratio * 1e9;
        let mut mos = Mos::new(self.device, width, self.length);
        while (mos.fingers as i64 * mos.finger_width) < width.round() as i64 {
            if mos.finger_width == kit::FINGER_TABLE {
                mos.fingers += 1;
            } else {
                mos.finger_width += kit::FINGER_GRID;
            }
        }
        mos
    }
}

fn nanometres(metres: f64) -> i64 {
    (metres * 1e9).round() as i64
}

// ============================================================================
// Bandgap core
// ============================================================================

/// Unit counts of the core and R2, all in rppd units of one size
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Core {
    pub units: u32,
    pub r0:    u32,
    pub r1:    u32,
    pub r2:    u32,
}

/// The core's operating point at one corner and temperature
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CorePoint {
    pub unit:         f64,
    pub pair_current: f64,
    pub vbe:          f64,
    pub dvbe:         f64,
    pub branch:       f64,
    pub vref:         f64,
}

/// The resistor unit of the core at a corner's spread and a temperature
pub fn unit_resistance(spec: &DesignSpec, spread: &str, celsius: f64) -> Result<f64, SizingError> {
    let sheet = kit::rppd_sheet(spread).ok_or_else(|| SizingError::Input {
        path:    "limits".to_string(),
        message: format!("res spread {spread} is none of typ, bcs, wcs"),
    })?;
    Ok(kit::rppd_unit(sheet, metres(&spec.reference.resistor_w), metres(&spec.reference.resistor_l), celsius))
}

/// Solves ΔVBE(I/N) = I·R0 for the pair current I, with VBE of Q1
pub fn core_point(npn: &NpnTable, core: Core, unit: f64, celsius: f64) -> Result<CorePoint, SizingError> {
    let n = core.units as f64;
    let temperature = ThermodynamicTemperature::new::<degree_celsius>(celsius);
    let at = |current: f64| npn.at(ElectricCurrent::new::<ampere>(current / n), temperature);
    let r0 = core.r0 as f64 * unit;
    let (low, high) = (npn.currents[0] * n * (1.0 + 1e-9), npn.currents[npn.currents.len() - 1] * n * (1.0 - 1e-9));
    let excess = |current: f64| -> Result<f64, SizingError> { Ok(at(current)?.dvbe.get::<volt>() - current * r0) };
    if excess(low)? <= 0.0 || excess(high)? >= 0.0 {
        return Err(SizingError::Target {
            target:  "bandgap core".to_string(),
            best:    format!("R0 of {:.1} kOhm", r0 * 1e-3),
            message: "no pair current within the npn13G2 table makes dVBE equal to I R0".to_string(),
        });
    }
    let (mut low, mut high) = (low.ln(), high.ln());
    for _ in 0..100 {
        let middle = 0.5 * (low + high);
        if excess(middle.exp())? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let current = (0.5 * (low + high)).exp();
    let point = at(current)?;
    let vbe = point.vbe_one.get::<volt>();
    let branch = current + vbe / (core.r1 as f64 * unit);
    Ok(CorePoint {
        unit,
        pair_current: current,
        vbe,
        dvbe: point.dvbe.get::<volt>(),
        branch,
        vref: core.r2 as f64 * unit * branch,
    })
}

/// R1/R0 that makes VBE + (R1/R0)·ΔVBE equal at the ends of the table's
/// temperature range, for R0 of r0 units
fn temperature_ratio(spec: &DesignSpec, npn: &NpnTable, units: u32, r0: u32) -> Result<f64, SizingError> {
    let (cold, hot) = (npn.temperatures[0], npn.temperatures[npn.temperatures.len() - 1]);
    let core = Core { units, r0, r1: 1, r2: 1 };
    let cold_point = core_point(npn, core, unit_resistance(spec, "typ", cold)?, cold)?;
    let hot_point = core_point(npn, core, unit_resistance(spec, "typ", hot)?, hot)?;
    Ok((cold_point.vbe - hot_point.vbe) / (hot_point.dvbe - cold_point.dvbe))
}

/// R0, R1 and R2 in units for N units. R0 keeps the branch current within
/// 15 % of its target, R1 takes the ratio rounded either way, and R2 the
/// count either side of VREF; the set whose VREF lies nearest its target at
/// the worst corner wins.
pub fn size_core(spec: &DesignSpec, tables: &CornerTables, units: u32) -> Result<(Core, f64), SizingError> {
    let typical = tables.index("tt")?;
    let npn = &tables.npn[typical];
    let room = 27.0;
    let unit = unit_resistance(spec, "typ", room)?;
    let target = spec.reference.branch_current;
    let mut best: Option<(Core, f64, f64)> = None;
    let mut nearest_current: Option<f64> = None;
    for r0 in (2..=80).step_by(2) {
        let k = temperature_ratio(spec, npn, units, r0)?;
        let rounded = Core { units, r0, r1: ((k * r0 as f64).round() as u32).max(2), r2: 1 };
        let branch = core_point(npn, rounded, unit, room)?.branch;
        if nearest_current.map_or(true, |found: f64| (branch - target).abs() < (found - target).abs()) {
            nearest_current = Some(branch);
        }
        if (branch / target - 1.0).abs() > 0.15 {
            continue;
        }
        let low = ((k * r0 as f64).floor() as u32).max(2);
        for r1 in [low, low + 1] {
            let point = core_point(npn, Core { r1, ..rounded }, unit, room)?;
            let exact = spec.reference.vref / (unit * point.branch);
            let floor = (exact.floor() as u32).max(1);
            for r2 in [floor, floor + 1] {
                let core = Core { units, r0, r1, r2 };
                let mut worst: f64 = 0.0;
                for (index, corner) in tables.corners.iter().enumerate() {
                    let at = core_point(&tables.npn[index], core, unit_resistance(spec, &corner.res, corner.celsius)?, corner.celsius)?;
                    worst = worst.max((at.vref - spec.reference.vref).abs());
                }
                if best.map_or(true, |(_, _, least)| worst < least) {
                    best = Some((core, k, worst));
                }
            }
        }
    }
    best.map(|(core, k, _)| (core, k)).ok_or_else(|| SizingError::Target {
        target:  "reference.branch_current".to_string(),
        best:    format!("{:.3} uA", nearest_current.unwrap_or(f64::NAN) * 1e6),
        message: format!("no even R0 of 2 to 80 units brings the branch within 15 % of {:.3} uA", target * 1e6),
    })
}

// ============================================================================
// Degeneration and the bandgap's start-up
// ============================================================================

/// Rs in the source of each degenerated mirror: a string of rppd units
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Degeneration {
    pub units:  u32,
    pub width:  i64,
    pub length: i64,
}

impl Degeneration {
    pub fn resistance(&self, spread: &str, celsius: f64) -> Result<f64, SizingError> {
        let sheet = kit::rppd_sheet(spread).ok_or_else(|| SizingError::Input {
            path:    "limits".to_string(),
            message: format!("res spread {spread} is none of typ, bcs, wcs"),
        })?;
        Ok(self.units as f64 * kit::rppd_unit(sheet, self.width as f64 * 1e-9, self.length as f64 * 1e-9, celsius))
    }

    /// Relative σ of one string against another
    pub fn sigma(&self) -> f64 {
        if self.units == 0 {
            return 0.0;
        }
        2f64.sqrt() * kit::rppd_sigma(self.width as f64 * 1e-9, self.length as f64 * 1e-9) / (self.units as f64).sqrt()
    }

    pub fn area(&self) -> f64 {
        self.units as f64 * self.width as f64 * self.length as f64 * 1e-18
    }
}

/// The count of units nearest the drop the targets give at the core's
/// branch current at 27 C, at least one, and none for no drop
pub fn size_degeneration(spec: &DesignSpec, room: &CorePoint) -> Degeneration {
    let bandgap = &spec.bandgap;
    let (width, length) = (nanometres(metres(&bandgap.degeneration_w)), nanometres(metres(&bandgap.degeneration_l)));
    let unit = kit::rppd_unit(kit::RPPD_SHEET_TYPICAL, width as f64 * 1e-9, length as f64 * 1e-9, 27.0);
    let units = if bandgap.degeneration_drop == 0.0 { 0 } else { ((bandgap.degeneration_drop / (room.branch * unit)).round() as u32).max(1) };
    Degeneration { units, width, length }
}

/// The devices that the bandgap's start-up charges and slews
#[derive(Clone, Copy, Debug)]
pub struct StartDevices<'a> {
    pub core:         Core,
    pub mirror:       &'a Mos,
    pub degeneration: Degeneration,
    pub input:        &'a Mos,
}

/// The bandgap's start-up at one corner: the pull on the gate line until
/// the release, the tail's slew from the release to full current, and VREF
/// settling through R2 into the error amplifier's input
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BandgapStart {
    pub fraction:  f64,
    pub pull:      f64,
    pub release:   f64,
    pub reference: f64,
}

impl BandgapStart {
    pub fn total(&self) -> f64 {
        self.pull + self.release + self.reference
    }
}

/// Fraction of the branch current at which the start-up lets go at a corner
pub fn release_fraction_at(npn: &NpnTable, core: Core, point: &CorePoint, share: f64, celsius: f64) -> Result<f64, SizingError> {
    let n = core.units as f64;
    let temperature = ThermodynamicTemperature::new::<degree_celsius>(celsius);
    let vbe = |current: f64| {
        npn.at(ElectricCurrent::new::<ampere>(current / n), temperature).map(|found| found.vbe_one.get::<volt>()).unwrap_or(f64::NAN)
    };
    let low = npn.currents[0] * n * (1.0 + 1e-9);
    release_fraction(share, point.pair_current, point.branch, core.r1 as f64 * point.unit, vbe, low)
        .filter(|fraction| fraction.is_finite())
        .ok_or_else(|| SizingError::Target {
            target:  "bandgap.release_share".to_string(),
            best:    format!("a share of {share}"),
            message: format!("no current of the npn13G2 table releases the start-up at {celsius} C"),
        })
}

pub fn bandgap_start(spec: &DesignSpec, tables: &CornerTables, index: usize, room: &CorePoint, devices: &StartDevices, tail: &Mos) -> Result<BandgapStart, SizingError> {
    let corner = &tables.corners[index];
    let point = core_point(&tables.npn[index], devices.core, unit_resistance(spec, &corner.res, corner.celsius)?, corner.celsius)?;
    let scale = point.branch / room.branch;
    let fraction = release_fraction_at(&tables.npn[index], devices.core, &point, spec.bandgap.release_share, corner.celsius)?;
    let pmos = &tables.pmos[index];
    let full = devices.mirror.at(pmos, point.branch, MIRROR_VDS)?;
    let released = devices.mirror.at(pmos, fraction * point.branch, MIRROR_VDS)?;
    let drop = point.branch * devices.degeneration.resistance(&corner.res, corner.celsius)?;
    let gates = GATE_LINE_MIRRORS as f64 * full.cgg;
    let tail_current = point.branch * tail.width() / devices.mirror.width();
    let half = spec.error_amplifier.tail_current * scale / 2.0;
    let input = devices.input.at(pmos, half, STAGE_VDS)?;
    Ok(BandgapStart {
        fraction,
        pull:      charge_time(gates, released.vgs + fraction * drop, spec.bandgap.startup_current * scale),
        release:   release_slew_time(gates, full.gm_id, tail_current, fraction, drop),
        reference: devices.core.r2 as f64 * point.unit * input.cgg * (1.0 / 0.02f64).ln(),
    })
}

/// The least tail copy, in fingers at the tail's length on a line of its
/// own, that carries at least the targets' amplifier current and whose slew
/// after the release keeps the bandgap's start-up within its share at every
/// corner
fn size_tail(spec: &DesignSpec, tables: &CornerTables, room: &CorePoint, devices: &StartDevices) -> Result<Mos, SizingError> {
    let mut slowest = f64::NAN;
    let finger = Mos { device: PMOS, fingers: 1, finger_width: kit::FINGER_TABLE, length: devices.mirror.length };
    let least = (spec.bandgap.amplifier_current / (room.branch * finger.width() / devices.mirror.width())).ceil().max(1.0) as u32;
    for count in least..=FINGERS_LARGEST {
        let tail = Mos { device: PMOS, fingers: count, finger_width: kit::FINGER_TABLE, length: nanometres(metres(&spec.bandgap.amplifier_tail_l)) };
        let mut times = Vec::new();
        for index in 0..tables.corners.len() {
            times.push(bandgap_start(spec, tables, index, room, devices, &tail)?.total());
        }
        let worst = super::equations::greatest(&times).map(|found| times[found]).unwrap_or(f64::NAN);
        if worst <= spec.bandgap.startup_share {
            return Ok(tail);
        }
        slowest = worst;
    }
    Err(SizingError::Target {
        target:  "bandgap.startup_share".to_string(),
        best:    format!("{:.3} us with a tail of {FINGERS_LARGEST} fingers", slowest * 1e6),
        message: format!("no tail of up to {FINGERS_LARGEST} fingers brings the bandgap's start-up within {:.3} us at every corner", spec.bandgap.startup_share * 1e6),
    })
}

// ============================================================================
// Sizes
// ============================================================================

/// Every size the sizer chooses, with the intermediate figures the
/// predictions and the report need
#[derive(Clone, Debug)]
pub struct Sizes {
    pub core:                Core,
    pub ratio:               f64,
    pub npn_dummies:         u32,
    pub mirror:              Mos,
    pub degeneration:        Degeneration,
    pub cascode:             Mos,
    pub amplifier_input:     Mos,
    pub amplifier_load:      Mos,
    pub amplifier_tail:      Mos,
    pub replica_units:       u32,
    pub replica_cascode:     Mos,
    pub compare:             Mos,
    pub startup_pull:        Mos,
    pub input:               Mos,
    pub tail:                Mos,
    pub load_unit:           Mos,
    pub load_units:          u32,
    pub output_units:        u32,
    pub boost:               Mos,
    pub output_cascode:      Mos,
    pub top_mirror:          Mos,
    pub top_cascode:         Mos,
    pub pass:                Mos,
    pub divider_units:       u32,
    pub divider_length:      i64,
    pub miller_units:        u32,
    pub miller_side:         i64,
    pub output_units_cap:    u32,
    pub output_side:         i64,
    pub coupling_side:       i64,
    pub path_input:          Mos,
    pub release_input:       Mos,
    pub path_gate_sink:      Mos,
    pub path_gate_source:    Mos,
    pub output_sink:         Mos,
    pub bias_copies:         BTreeMap<&'static str, Mos>,
    pub sigma:               SigmaTerms,
    pub least_units:         Option<u32>,
    pub bandgap_offset:      f64,
    pub amplifier_offset:    f64,
    pub narrow:              Vec<&'static str>,
}

impl Sizes {
    pub fn start_devices(&self) -> StartDevices<'_> {
        StartDevices { core: self.core, mirror: &self.mirror, degeneration: self.degeneration, input: &self.input }
    }
}

/// VOUT σ terms from mismatch, in volts, with the figures their rows name
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct SigmaTerms {
    pub npn:          f64,
    pub bandgap:      f64,
    pub mirror:       f64,
    pub degeneration: f64,
    pub resistors:    f64,
    pub amplifier:    f64,
    pub divider:      f64,
    pub rest:         f64,
    pub gm_rs:        f64,
    pub strings:      f64,
    pub rest_gm:      f64,
}

impl SigmaTerms {
    pub fn total(&self) -> f64 {
        combined(&[self.npn, self.bandgap, self.mirror, self.degeneration, self.resistors, self.amplifier, self.divider, self.rest])
    }
}

/// The tables of every corner, opened once
pub struct CornerTables {
    pub corners: Vec<Corner>,
    pub pmos:    Vec<MosTable>,
    pub nmos:    Vec<MosTable>,
    pub npn:     Vec<NpnTable>,
}

impl CornerTables {
    pub fn open(tables: &Tables, limits: &Limits) -> Result<CornerTables, SizingError> {
        let mut opened = CornerTables { corners: limits.corners.clone(), pmos: Vec::new(), nmos: Vec::new(), npn: Vec::new() };
        for corner in &limits.corners {
            opened.pmos.push(tables.mos(PMOS, &corner.name)?);
            opened.nmos.push(tables.mos(NMOS, &corner.name)?);
            opened.npn.push(tables.npn(&corner.name)?);
        }
        Ok(opened)
    }

    pub fn index(&self, name: &str) -> Result<usize, SizingError> {
        self.corners.iter().position(|corner| corner.name == name).ok_or_else(|| SizingError::Input {
            path:    "limits".to_string(),
            message: format!("has no corner {name}"),
        })
    }
}

// ============================================================================
// Amplifier offsets
// ============================================================================

/// Offset σ of a pmos pair on an nmos load, referred to the input
pub fn offset_sigma(input: &Mos, input_bias: &Bias, load: &Mos, load_bias: &Bias) -> f64 {
    let input_term = pair_sigma(HV_PMOS_VT, HV_PMOS_BETA, input_bias.gm_id, input.width(), input.length_metres());
    let load_term = pair_sigma(HV_NMOS_VT, HV_NMOS_BETA, load_bias.gm_id, load.width(), load.length_metres()) * load_bias.gm / input_bias.gm;
    combined(&[input_term, load_term])
}

/// The pair and load of least area whose offset σ meets a budget, or of
/// least offset when none does; the flag says whether the budget was met
fn size_pair(pmos: &MosTable, nmos: &MosTable, current: f64, input_length: f64, load_length: f64, load_step: u32, budget: f64) -> Result<(Mos, Mos, f64, bool), SizingError> {
    let input_of = |count: u32| Mos { device: PMOS, fingers: count, finger_width: kit::FINGER_TABLE, length: nanometres(input_length) };
    let load_of = |count: u32| Mos { device: NMOS, fingers: count, finger_width: kit::FINGER_TABLE, length: nanometres(load_length) };
    let mut inputs = Vec::new();
    let mut loads = Vec::new();
    for count in 1..=FINGERS_LARGEST {
        inputs.push((input_of(count), input_of(count).at(pmos, current, STAGE_VDS)?));
        if count % load_step == 0 {
            loads.push((load_of(count), load_of(count).at(nmos, current, STAGE_VDS)?));
        }
    }
    let mut met: Option<(Mos, Mos, f64, f64)> = None;
    let mut closest: Option<(Mos, Mos, f64)> = None;
    for (input, input_bias) in &inputs {
        for (load, load_bias) in &loads {
            let sigma = offset_sigma(input, input_bias, load, load_bias);
            let area = input.area() + load.area();
            if sigma <= budget && met.map_or(true, |(_, _, _, least)| area < least) {
                met = Some((*input, *load, sigma, area));
            }
            if closest.map_or(true, |(_, _, least)| sigma < least) {
                closest = Some((*input, *load, sigma));
            }
        }
    }
    Ok(match (met, closest) {
        (Some((input, load, sigma, _)), _) => (input, load, sigma, true),
        (None, Some((input, load, sigma)))  => (input, load, sigma, false),
        (None, None)                        => unreachable!("finger searches hold at least one size"),
    })
}

// ============================================================================
// Sizing
// ============================================================================

/// Sizes every stage. Stages whose own budgets cannot be met keep their
/// closest sizes, and the predictions report them unmet.
pub fn size(spec: &DesignSpec, limits: &Limits, tables: &CornerTables) -> Result<Sizes, SizingError> {
    let typical = tables.index("tt")?;
    let (pmos, nmos, npn) = (&tables.pmos[typical], &tables.nmos[typical], &tables.npn[typical]);
    let branch = spec.reference.branch_current;

    // The core at the chosen N, and the least N whose pair stays within its share
    let units = spec.reference.q1_units;
    let (core, ratio) = size_core(spec, tables, units)?;
    let point = core_point(npn, core, unit_resistance(spec, "typ", 27.0)?, 27.0)?;
    let multiplier = 2.0 * core.r2 as f64 / core.r0 as f64;
    let mut least_units = None;
    for candidate in 1..=units {
        if npn_pair_sigma(candidate, 27.0) * multiplier <= spec.budget.npn_sigma {
            least_units = Some(candidate);
            break;
        }
    }
    let npn_dummies = ArrayPlan::new(core.units).map_err(|message| SizingError::Input { path: "reference".to_string(), message })?.dummies();

    // Bandgap mirror, its degeneration and cascode
    let bandgap = &spec.bandgap;
    let mirror = Mos::for_gm_id(PMOS, pmos, metres(&bandgap.mirror_l), branch, bandgap.mirror_gm_id, MIRROR_VDS)?.in_fours();
    let degeneration = size_degeneration(spec, &point);
    let cascode = Mos::for_gm_id(PMOS, pmos, metres(&bandgap.cascode_l), branch, bandgap.cascode_gm_id, CASCODE_VDS)?.in_fours();

    // Error amplifier
    let amplifier = &spec.error_amplifier;
    let half_tail = amplifier.tail_current / 2.0;
    let (input, load, amplifier_offset, _) =
        size_pair(pmos, nmos, half_tail, metres(&amplifier.input_l), metres(&amplifier.load_l), amplifier.load_units, amplifier.offset_sigma)?;
    let load_unit = Mos { fingers: load.fingers / amplifier.load_units, ..load };
    let load_bias = load.at(nmos, half_tail, STAGE_VDS)?;
    let tail = mirror.scaled(amplifier.tail_current / branch);
    let stage_current = half_tail * amplifier.output_units as f64 / amplifier.load_units as f64;
    let output_cascode = Mos::for_gm_id(NMOS, nmos, metres(&amplifier.cascode_l), stage_current, amplifier.cascode_gm_id, STAGE_VDS)?;
    let top_mirror = Mos::for_gm_id(PMOS, pmos, metres(&amplifier.mirror_l), stage_current, amplifier.mirror_gm_id, MIRROR_VDS)?;
    let top_cascode = Mos::for_gm_id(PMOS, pmos, metres(&amplifier.cascode_l), stage_current, amplifier.cascode_gm_id, STAGE_VDS)?;
    let boost_unit = Mos::new(NMOS, kit::FINGER_TABLE as f64, nanometres(metres(&amplifier.cascode_l)));
    let (_, boost_current) = boost_unit.at_vgs(nmos, load_bias.vgs, STAGE_VDS)?;
    let boost = boost_unit.scaled_up(amplifier.boost * stage_current / boost_current);

    // Bandgap amplifier: the tail that slews the gate line within the
    // start-up share, and the pair at half its current
    let devices = StartDevices { core, mirror: &mirror, degeneration, input: &input };
    let amplifier_tail = size_tail(spec, tables, &point, &devices)?;
    let half = branch * amplifier_tail.width() / mirror.width() / 2.0;
    let (amplifier_input, amplifier_load, bandgap_offset, _) =
        size_pair(pmos, nmos, half, metres(&bandgap.amplifier_input_l), metres(&bandgap.amplifier_load_l), 1, bandgap.offset_sigma)?;

    // Start-up pull-down on the mirror gates
    let transient = &spec.transient;
    let device_length = metres(&transient.device_l);
    let startup_pull = Mos::for_gm_id(NMOS, nmos, device_length, bandgap.startup_current, bandgap.startup_gm_id, CASCODE_VDS)?;

    // Transient paths: inputs at their bias, outputs at the overdrive at ss
    let path_input = Mos::for_gm_id(NMOS, nmos, device_length, transient.bias_current, transient.input_gm_id, STAGE_VDS)?;
    let ss = tables.index("ss")?;
    let overdrive = path_input.at(&tables.nmos[ss], transient.bias_current, STAGE_VDS)?.vgs + transient.overdrive;
    let (_, unit_current) = path_input.at_vgs(&tables.nmos[ss], overdrive, CASCODE_VDS)?;
    let path_gate_sink = path_input.scaled_up(transient.gate_current / unit_current);
    let path_source = Mos::for_gm_id(PMOS, pmos, device_length, transient.bias_current, transient.input_gm_id, STAGE_VDS)?;
    let source_overdrive = path_source.at(&tables.pmos[ss], transient.bias_current, STAGE_VDS)?.vgs + transient.overdrive;
    let (_, source_current) = path_source.at_vgs(&tables.pmos[ss], source_overdrive, CASCODE_VDS)?;
    let path_gate_source = path_source.scaled_up(transient.gate_current / source_current);
    let vout = 2.0 * spec.reference.vref;
    let sink_unit = Mos::new(NMOS, kit::FINGER_TABLE as f64, kit::HV_NMOS_SHORTEST);
    let (_, sink_current) = sink_unit.at_vgs(&tables.nmos[ss], transient.sink_drive, vout)?;
    let output_sink = sink_unit.scaled_up(transient.sink_current / sink_current);

    // Pass device, from the corner and supply that need it widest
    let output = &spec.output;
    let full = limits.full_load() + output.divider_current;
    let mut widths = Vec::new();
    for (index, corner) in tables.corners.iter().enumerate() {
        for supply in &limits.supplies {
            let unit = Mos::new(PMOS, kit::FINGER_TABLE as f64, nanometres(metres(&output.pass_l)));
            let (_, current) = unit.at_vgs(&tables.pmos[index], supply - output.gate_low, supply - vout)?;
            widths.push((corner.name.clone(), *supply, width_for(full, current / unit.width(), output.margin)));
        }
    }
    let values: Vec<f64> = widths.iter().map(|(_, _, width)| *width).collect();
    let widest = super::equations::greatest(&values).ok_or_else(|| SizingError::Target {
        target:  "pass W".to_string(),
        best:    "none".to_string(),
        message: "a width is not a number".to_string(),
    })?;
    let pass = Mos::new(PMOS, widths[widest].2 * 1e9, nanometres(metres(&output.pass_l)));

    // Divider strings of rppd units
    let divider_length = nanometres(metres(&output.divider_l));
    let divider_unit = kit::rppd_unit(kit::RPPD_SHEET_TYPICAL, metres(&output.divider_w), metres(&output.divider_l), 27.0);
    let divider_units = ((spec.reference.vref / output.divider_current / divider_unit).round() as u32).max(1);

    // Output capacitor units of the chosen side
    let output_side = nanometres(metres(&output.capacitor_side));
    let output_unit = kit::cmim(output_side as f64 * 1e-9, output_side as f64 * 1e-9, 1.0);
    let output_units_cap = (output.output_capacitor / output_unit - 1e-9).ceil() as u32;
    let coupling_side = mim_side(transient.coupling, 1);

    // Bias copies of the core current
    let mut bias_copies = BTreeMap::new();
    bias_copies.insert("bandgap_tail", amplifier_tail);
    bias_copies.insert("amplifier_tail", tail);
    bias_copies.insert("path_bias", mirror.scaled(transient.bias_current / branch));

    // The replica's cascode, and the comparison copy at a share of its current
    let replica_current = point.pair_current * bandgap.replica_units as f64 / core.units as f64;
    let replica_cascode = Mos::for_gm_id(NMOS, nmos, device_length, replica_current, bandgap.cascode_gm_id, STAGE_VDS)?;
    let compare = mirror.scaled(bandgap.release_share * replica_current / branch);
    bias_copies.insert("startup_compare", compare);

    // Cc comes from the loop cases, which the predictions solve.
    let mut sizes = Sizes {
        core,
        ratio,
        npn_dummies,
        mirror,
        degeneration,
        cascode,
        amplifier_input,
        amplifier_load,
        amplifier_tail,
        replica_units: bandgap.replica_units,
        replica_cascode,
        compare,
        startup_pull,
        input,
        tail,
        load_unit,
        load_units: amplifier.load_units,
        output_units: amplifier.output_units,
        boost,
        output_cascode,
        top_mirror,
        top_cascode,
        pass,
        divider_units,
        divider_length,
        miller_units: 0,
        miller_side: 0,
        output_units_cap,
        output_side,
        coupling_side,
        path_input,
        release_input: path_source,
        path_gate_sink,
        path_gate_source,
        output_sink,
        bias_copies,
        sigma: SigmaTerms::default(),
        least_units,
        bandgap_offset,
        amplifier_offset,
        narrow: Vec::new(),
    };
    sizes.sigma = sigma_terms(spec, &sizes, tables, &point)?;
    Ok(sizes)
}

/// VOUT σ terms at tt and 27 C
pub fn sigma_terms(spec: &DesignSpec, sizes: &Sizes, tables: &CornerTables, point: &CorePoint) -> Result<SigmaTerms, SizingError> {
    let room = 27.0;
    let typical = tables.index("tt")?;
    let (pmos, nmos) = (&tables.pmos[typical], &tables.nmos[typical]);
    let core = sizes.core;
    let (r0, r1, r2) = (core.r0 as f64 * point.unit, core.r1 as f64 * point.unit, core.r2 as f64 * point.unit);
    let vout = 2.0 * point.vref;
    let unit_sigma = kit::rppd_sigma(metres(&spec.reference.resistor_w), metres(&spec.reference.resistor_l));
    let divider_sigma = kit::rppd_sigma(metres(&spec.output.divider_w), metres(&spec.output.divider_l));
    let thermal = kit::thermal_voltage(room);

    // Degenerated mirror: the R2 branch against A, and A against B
    let mirror_bias = sizes.mirror.at(pmos, spec.reference.branch_current, MIRROR_VDS)?;
    let mirror_ratio = mirror_sigma(HV_PMOS_VT, HV_PMOS_BETA, mirror_bias.gm_id, sizes.mirror.width(), sizes.mirror.length_metres());
    let gm_rs = mirror_bias.gm * sizes.degeneration.resistance("typ", room)?;
    let (mirror_part, resistor_part) = degenerated_sigma(mirror_ratio, sizes.degeneration.sigma(), gm_rs);
    let at_vout = |ratio: f64| combined(&[vout * ratio, thermal * ratio * point.branch / point.pair_current * 2.0 * r2 / r0]);

    // Net rest current of the two paths into G
    let rest = spec.transient.rest_current;
    let sink = sizes.path_gate_sink.at(nmos, rest, CASCODE_VDS)?;
    let source = sizes.path_gate_source.at(pmos, rest, CASCODE_VDS)?;
    let sink_sigma = rest * mirror_sigma(HV_NMOS_VT, HV_NMOS_BETA, sink.gm_id, sizes.path_gate_sink.width(), sizes.path_gate_sink.length_metres());
    let source_sigma = rest * mirror_sigma(HV_PMOS_VT, HV_PMOS_BETA, source.gm_id, sizes.path_gate_source.width(), sizes.path_gate_source.length_metres());
    let half_tail = spec.error_amplifier.tail_current / 2.0;
    let transconductance = sizes.input.at(pmos, half_tail, STAGE_VDS)?.gm * sizes.output_units as f64 / sizes.load_units as f64;

    Ok(SigmaTerms {
        npn:          npn_pair_sigma(core.units, room) * 2.0 * r2 / r0,
        bandgap:      sizes.bandgap_offset * 2.0 * r2 * (1.0 / r0 + 1.0 / r1),
        mirror:       at_vout(mirror_part),
        degeneration: at_vout(resistor_part),
        resistors:    combined(&[
            vout * unit_sigma / (core.r2 as f64).sqrt(),
            2.0 * r2 * point.vbe / r1 * unit_sigma / (core.r1 as f64).sqrt(),
            2.0 * r2 * point.dvbe / r0 * unit_sigma / (core.r0 as f64).sqrt(),
        ]),
        amplifier:    2.0 * sizes.amplifier_offset,
        divider:      vout * 0.5 * divider_sigma * (2.0 / sizes.divider_units as f64).sqrt(),
        rest:         rest_sigma(sink_sigma, source_sigma, transconductance, FEEDBACK),
        gm_rs,
        strings:      sizes.degeneration.sigma(),
        rest_gm:      transconductance,
    })
}

/// Side of a square cap_cmim on the grid for a capacitance split in units
pub fn mim_side(capacitance: f64, units: u32) -> i64 {
    let each = capacitance / units as f64;
    let mut side = kit::MIM_MINIMUM;
    while kit::cmim(side as f64 * 1e-9, side as f64 * 1e-9, 1.0) < each {
        side += kit::MIM_GRID;
    }
    side
}
