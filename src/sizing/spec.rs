// ----------------------------------------------------------------------------
// sizing/spec.rs    Design targets and specification limits
// ----------------------------------------------------------------------------

use std::fs;
use std::path::Path;

use serde::Deserialize;

use crate::limits::{self, Corner, Row};
use crate::record::Size;

use super::SizingError;

// ============================================================================
// Design targets
// ============================================================================

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Reference {
    pub vref:           f64,
    pub branch_current: f64,
    pub npn_le:         String,
    pub npn_we:         String,
    pub resistor_w:     String,
    pub resistor_l:     String,
    pub resistor_ps:    String,
    pub q1_units:       u32,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Bandgap {
    pub mirror_l:          String,
    pub mirror_gm_id:      f64,
    pub cascode_l:         String,
    pub cascode_gm_id:     f64,
    pub amplifier_input_l: String,
    pub amplifier_load_l:  String,
    pub amplifier_tail_l:  String,
    pub amplifier_current: f64,
    pub offset_sigma:      f64,
    pub replica_units:     u32,
    pub release_share:     f64,
    pub startup_current:   f64,
    pub startup_gm_id:     f64,
    pub startup_share:     f64,
    pub degeneration_drop: f64,
    pub degeneration_w:    String,
    pub degeneration_l:    String,
    pub slow_cold_margin:  f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ErrorAmplifier {
    pub tail_current:  f64,
    pub input_l:       String,
    pub load_l:        String,
    pub load_units:    u32,
    pub output_units:  u32,
    pub mirror_l:      String,
    pub mirror_gm_id:  f64,
    pub cascode_l:     String,
    pub cascode_gm_id: f64,
    pub boost:         f64,
    pub offset_sigma:  f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Output {
    pub pass_l:           String,
    pub gate_low:         f64,
    pub margin:           f64,
    pub divider_current:  f64,
    pub divider_w:        String,
    pub divider_l:        String,
    pub output_capacitor: f64,
    pub capacitor_side:   String,
    pub load_capacitance: f64,
    pub pole_share:       f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Transient {
    pub edge:          f64,
    pub gate_current:  f64,
    pub sink_current:  f64,
    pub bias_current:  f64,
    pub rest_current:  f64,
    pub threshold:     f64,
    pub coupling:      f64,
    pub device_l:      String,
    pub input_gm_id:   f64,
    pub overdrive:     f64,
    pub sink_drive:    f64,
    pub peak:          f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Budget {
    pub vout_sigma: f64,
    pub npn_sigma:  f64,
    pub gain_db:    f64,
    pub line:       f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DesignSpec {
    pub reference:       Reference,
    pub bandgap:         Bandgap,
    pub error_amplifier: ErrorAmplifier,
    pub output:          Output,
    pub transient:       Transient,
    pub budget:          Budget,
}

impl DesignSpec {
    pub fn load(path: &Path) -> Result<DesignSpec, SizingError> {
        let shown = path.display().to_string();
        let text = fs::read_to_string(path).map_err(|error| SizingError::Input { path: shown.clone(), message: error.to_string() })?;
        DesignSpec::parse(&shown, &text)
    }

    pub fn parse(path: &str, text: &str) -> Result<DesignSpec, SizingError> {
        let spec: DesignSpec = toml::from_str(text).map_err(|error| SizingError::Input { path: path.to_string(), message: error.to_string() })?;
        spec.check(path)?;
        Ok(spec)
    }

    /// Every number positive and finite, the Rs drop zero or more, every length on the grid
    fn check(&self, path: &str) -> Result<(), SizingError> {
        let numbers = [
            ("reference.vref", self.reference.vref),
            ("reference.branch_current", self.reference.branch_current),
            ("bandgap.mirror_gm_id", self.bandgap.mirror_gm_id),
            ("bandgap.cascode_gm_id", self.bandgap.cascode_gm_id),
            ("bandgap.offset_sigma", self.bandgap.offset_sigma),
            ("bandgap.release_share", self.bandgap.release_share),
            ("bandgap.startup_current", self.bandgap.startup_current),
            ("bandgap.startup_gm_id", self.bandgap.startup_gm_id),
            ("bandgap.startup_share", self.bandgap.startup_share),
            ("bandgap.amplifier_current", self.bandgap.amplifier_current),
            ("bandgap.slow_cold_margin", self.bandgap.slow_cold_margin),
            ("error_amplifier.tail_current", self.error_amplifier.tail_current),
            ("error_amplifier.mirror_gm_id", self.error_amplifier.mirror_gm_id),
            ("error_amplifier.cascode_gm_id", self.error_amplifier.cascode_gm_id),
            ("error_amplifier.boost", self.error_amplifier.boost),
            ("error_amplifier.offset_sigma", self.error_amplifier.offset_sigma),
            ("output.gate_low", self.output.gate_low),
            ("output.margin", self.output.margin),
            ("output.divider_current", self.output.divider_current),
            ("output.output_capacitor", self.output.output_capacitor),
            ("output.load_capacitance", self.output.load_capacitance),
            ("output.pole_share", self.output.pole_share),
            ("transient.edge", self.transient.edge),
            ("transient.gate_current", self.transient.gate_current),
            ("transient.sink_current", self.transient.sink_current),
            ("transient.bias_current", self.transient.bias_current),
            ("transient.rest_current", self.transient.rest_current),
            ("transient.threshold", self.transient.threshold),
            ("transient.coupling", self.transient.coupling),
            ("transient.input_gm_id", self.transient.input_gm_id),
            ("transient.overdrive", self.transient.overdrive),
            ("transient.sink_drive", self.transient.sink_drive),
            ("transient.peak", self.transient.peak),
            ("budget.vout_sigma", self.budget.vout_sigma),
            ("budget.npn_sigma", self.budget.npn_sigma),
            ("budget.gain_db", self.budget.gain_db),
            ("budget.line", self.budget.line),
        ];
        for (name, value) in numbers {
            if !(value.is_finite() && value > 0.0) {
                return Err(SizingError::Input { path: path.to_string(), message: format!("{name} = {value} must be a positive number") });
            }
        }
        let drop = self.bandgap.degeneration_drop;
        if !(drop.is_finite() && drop >= 0.0) {
            return Err(SizingError::Input { path: path.to_string(), message: format!("bandgap.degeneration_drop = {drop} must be zero or a positive number") });
        }
        let counts = [
            ("reference.q1_units", self.reference.q1_units),
            ("bandgap.replica_units", self.bandgap.replica_units),
            ("error_amplifier.load_units", self.error_amplifier.load_units),
            ("error_amplifier.output_units", self.error_amplifier.output_units),
        ];
        for (name, value) in counts {
            if value == 0 {
                return Err(SizingError::Input { path: path.to_string(), message: format!("{name} must be at least 1") });
            }
        }
        let lengths = [
            ("reference.npn_le", &self.reference.npn_le),
            ("reference.npn_we", &self.reference.npn_we),
            ("reference.resistor_w", &self.reference.resistor_w),
            ("reference.resistor_l", &self.reference.resistor_l),
            ("reference.resistor_ps", &self.reference.resistor_ps),
            ("bandgap.mirror_l", &self.bandgap.mirror_l),
            ("bandgap.cascode_l", &self.bandgap.cascode_l),
            ("bandgap.amplifier_input_l", &self.bandgap.amplifier_input_l),
            ("bandgap.amplifier_load_l", &self.bandgap.amplifier_load_l),
            ("bandgap.amplifier_tail_l", &self.bandgap.amplifier_tail_l),
            ("bandgap.degeneration_w", &self.bandgap.degeneration_w),
            ("bandgap.degeneration_l", &self.bandgap.degeneration_l),
            ("error_amplifier.input_l", &self.error_amplifier.input_l),
            ("error_amplifier.load_l", &self.error_amplifier.load_l),
            ("error_amplifier.mirror_l", &self.error_amplifier.mirror_l),
            ("error_amplifier.cascode_l", &self.error_amplifier.cascode_l),
            ("output.pass_l", &self.output.pass_l),
            ("output.divider_w", &self.output.divider_w),
            ("output.divider_l", &self.output.divider_l),
            ("output.capacitor_side", &self.output.capacitor_side),
            ("transient.device_l", &self.transient.device_l),
        ];
        for (name, text) in lengths {
            Size::parse(name, text).map_err(|error| SizingError::Input { path: path.to_string(), message: error.to_string() })?;
        }
        Ok(())
    }
}

/// A length of the design targets in metres; the targets are checked on load.
pub fn metres(text: &str) -> f64 {
    Size::parse("length", text).map(|size| size.nanometres as f64 * 1e-9).unwrap_or(f64::NAN)
}

// ============================================================================
// Specification limits
// ============================================================================

/// The numbers of the locked specification that the sizer holds
#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub corners:           Vec<Corner>,
    pub vout_low:          f64,
    pub vout_high:         f64,
    pub line:              f64,
    pub load:              f64,
    pub phase_margin:      f64,
    pub quiescent:         f64,
    pub startup:           f64,
    pub undershoot:        f64,
    pub psrr:              f64,
    pub vout_spread:       f64,
    pub spread_samples:    u32,
    pub supplies:          Vec<f64>,
    pub loads:             Vec<f64>,
}

impl Limits {
    pub fn load(path: &Path) -> Result<Limits, SizingError> {
        let shown = path.display().to_string();
        let fail = |message: String| SizingError::Input { path: shown.clone(), message };
        let corners = limits::corners(path).map_err(|error| fail(error.to_string()))?;
        let rows = limits::rows(path).map_err(|error| fail(error.to_string()))?;
        Limits::from_rows(&shown, corners, &rows)
    }

    pub fn from_rows(path: &str, corners: Vec<Corner>, rows: &[Row]) -> Result<Limits, SizingError> {
        let find = |name: &str| {
            rows.iter().find(|row| row.name == name).ok_or_else(|| SizingError::Input {
                path:    path.to_string(),
                message: format!("has no row {name}"),
            })
        };
        let bound = |name: &str, pick: fn(&Row) -> Option<f64>, side: &str| -> Result<f64, SizingError> {
            pick(find(name)?).ok_or_else(|| SizingError::Input {
                path:    path.to_string(),
                message: format!("row {name} has no {side}"),
            })
        };
        let vout = find("vout")?;
        let minimum = |row: &Row| row.min;
        let maximum = |row: &Row| row.max;
        let supplies = vout.supplies.clone();
        let loads = vout.loads.clone();
        if supplies.is_empty() || loads.is_empty() {
            return Err(SizingError::Input { path: path.to_string(), message: "row vout names no supplies or loads".to_string() });
        }
        let spread_samples = find("vout_spread")?.samples.ok_or_else(|| SizingError::Input {
            path:    path.to_string(),
            message: "row vout_spread has no samples".to_string(),
        })?;
        Ok(Limits {
            corners,
            vout_low:     bound("vout", minimum, "min")?,
            vout_high:    bound("vout", maximum, "max")?,
            line:         bound("line_regulation", maximum, "max")?,
            load:         bound("load_regulation", maximum, "max")?,
            phase_margin: bound("phase_margin", minimum, "min")?,
            quiescent:    bound("quiescent_current", maximum, "max")?,
            startup:      bound("startup_time", maximum, "max")?,
            undershoot:   bound("undershoot", maximum, "max")?,
            psrr:         bound("psrr_1mhz", maximum, "max")?,
            vout_spread:  bound("vout_spread", maximum, "max")?,
            spread_samples,
            supplies,
            loads,
        })
    }

    /// The greatest load current of the specification
    pub fn full_load(&self) -> f64 {
        self.loads.iter().cloned().fold(f64::NEG_INFINITY, f64::max)
    }

}
