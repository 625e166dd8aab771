// ----------------------------------------------------------------------------
// sizing/mod.rs    Equation sizer of the ldo12 regulator
// ----------------------------------------------------------------------------

use std::fmt;
use std::path::Path;

use crate::gmid::{TableError, Tables};

pub mod equations;
pub mod kit;
pub mod predict;
pub mod spec;
pub mod stages;
pub mod write;

pub use predict::{Figure, Predictions};
pub use spec::{DesignSpec, Limits};
pub use stages::{Mos, Sizes};

use stages::CornerTables;

// ============================================================================
// Errors
// ============================================================================

#[derive(Debug)]
pub enum SizingError {
    Input  { path: String, message: String },
    Table  (TableError),
    Target { target: String, best: String, message: String },
}

impl fmt::Display for SizingError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            SizingError::Input { path, message } => write!(formatter, "{path}: {message}"),
            SizingError::Table(error)            => write!(formatter, "{error}"),
            SizingError::Target { target, best, message } => {
                write!(formatter, "target {target} cannot be met: {message}; the best value found is {best}")
            }
        }
    }
}

impl std::error::Error for SizingError {}

impl From<TableError> for SizingError {
    fn from(error: TableError) -> SizingError {
        SizingError::Table(error)
    }
}

// ============================================================================
// Sizer
// ============================================================================

/// What one run of the sizer gives: the record, the printed tables, and
/// the first binding figure that it missed
#[derive(Debug)]
pub struct Outcome {
    pub record:   String,
    pub report:   String,
    pub figures:  Vec<Figure>,
    pub unmet:    Vec<String>,
    pub missed:   Option<SizingError>,
}

/// Sizes the block from the design targets, the limits and the tables.
pub fn run(spec_path: &Path, limits_path: &Path, tables_root: &Path) -> Result<Outcome, SizingError> {
    let spec = DesignSpec::load(spec_path)?;
    let limits = Limits::load(limits_path)?;
    let tables = CornerTables::open(&Tables::open(tables_root, &limits.corners), &limits)?;
    size(&spec, &limits, &tables, &spec_path.display().to_string())
}

pub fn size(spec: &DesignSpec, limits: &Limits, tables: &CornerTables, spec_name: &str) -> Result<Outcome, SizingError> {
    let mut sizes = stages::size(spec, limits, tables)?;
    let mut unmet = Vec::new();
    let predictions = predict::predict(spec, limits, &mut sizes, tables)?;
    sizes.narrow = narrow_devices(&sizes);
    let mut missed = None;
    for figure in predictions.figures.iter().chain(&predictions.derived) {
        match (figure.met(), figure.limit.as_ref().map(|limit| limit.binding)) {
            (Some(false), Some(true)) if missed.is_none() => {
                missed = Some(SizingError::Target {
                    target:  figure.name.clone(),
                    best:    format!("{} {} at {}", write::significant(figure.value), figure.unit, figure.condition),
                    message: format!("the limit is {}", write::report_limit(figure)),
                });
            }
            (Some(false), _) => unmet.push(figure.name.clone()),
            _                => {}
        }
    }
    Ok(Outcome {
        record:  write::record(spec, &sizes, &predictions.room, spec_name),
        report:  write::report(&predictions, &sizes),
        figures: predictions.figures.iter().chain(&predictions.derived).cloned().collect(),
        unmet,
        missed,
    })
}

/// Names of the devices whose fingers are narrower than the tables' 5 µm
fn narrow_devices(sizes: &Sizes) -> Vec<&'static str> {
    let named = [
        ("bandgap.mirror", &sizes.mirror),
        ("bandgap.cascode", &sizes.cascode),
        ("bandgap.amplifier_input", &sizes.amplifier_input),
        ("bandgap.amplifier_load", &sizes.amplifier_load),
        ("bandgap.amplifier_tail", &sizes.amplifier_tail),
        ("bandgap.replica_cascode", &sizes.replica_cascode),
        ("bandgap.startup_compare", &sizes.compare),
        ("bandgap.startup_pull", &sizes.startup_pull),
        ("error_amplifier.input", &sizes.input),
        ("error_amplifier.tail", &sizes.tail),
        ("error_amplifier.load_unit", &sizes.load_unit),
        ("error_amplifier.output_cascode", &sizes.output_cascode),
        ("error_amplifier.top_mirror", &sizes.top_mirror),
        ("error_amplifier.top_cascode", &sizes.top_cascode),
        ("pass_device.pass", &sizes.pass),
        ("transient_path.sink_input", &sizes.path_input),
        ("transient_path.gate_sink", &sizes.path_gate_sink),
        ("transient_path.release_input", &sizes.release_input),
        ("transient_path.gate_source", &sizes.path_gate_source),
        ("transient_path.output_sink", &sizes.output_sink),
    ];
    let mut narrow: Vec<&'static str> = named.iter().filter(|(_, mos)| mos.finger_width < kit::FINGER_TABLE).map(|(name, _)| *name).collect();
    if sizes.bias_copies.get("path_bias").is_some_and(|mos| mos.finger_width < kit::FINGER_TABLE) {
        narrow.push("bandgap.path_bias");
    }
    narrow
}
