// ----------------------------------------------------------------------------
// cells/bandgap.rs    Banba reference around bgr_core, with its start-up
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use super::{fixed, Fields, Schematic, NMOS, PMOS};
use crate::devices::DeviceList;
use crate::layout::block;
use crate::layout::geometry::Cell;
use crate::layout::pcell::DeviceCell;
use crate::layout::rows::{Group, Placement};
use crate::record::{Record, RecordError};

// rppd units of the start-up pull, about 5 uA from the gate line
const PULL_UNITS: u32 = 30;

// Diode-connected devices of the weak default across VIN
const DEFAULT_STACK: u32 = 3;

pub const PORTS: [&str; 10] = ["VIN", "VSS", "EN", "DISABLE", "VREF", "MIRROR", "CASCODE", "BIAS", "CASCODE_N", "READY"];

pub fn devices(record: &Record, core: &DeviceList) -> Result<DeviceList, RecordError> {
    let fields = Fields::of(record, "bandgap")?;
    let unit = &record.bgr_core;
    let mirror = fields.device("mirror")?;
    let cascode = fields.device("cascode")?;
    let input = fields.device("amplifier_input")?;
    let tail = fields.device("amplifier_tail")?;
    let bias_copy = fields.device("path_bias")?;
    let mut cell = Schematic::new("bandgap", "Banba reference with mirrors, amplifier, start-up and R2", &PORTS);

    // Core and its three mirrored branches
    cell.instance("core", core, &["A", "B", "VSS"]);
    for (branch, node) in [("a", "A"), ("b", "B"), ("reference", "VREF")] {
        cell.mos(&format!("mirror_{branch}"), mirror, &format!("cascode_{branch}"), "MIRROR", "VIN", "VIN");
        cell.mos(&format!("cascode_{branch}"), cascode, node, "CASCODE", &format!("cascode_{branch}"), "VIN");
    }

    // R2 string
    let units = fields.count("r2_units")?;
    for index in 1..=units {
        let top = if index == 1 { "VREF".to_string() } else { format!("r2_{}", index - 1) };
        let bottom = if index == units { "VSS".to_string() } else { format!("r2_{index}") };
        cell.rppd(&format!("r2_{index}"), &unit.resistor_w, &unit.resistor_l, &unit.resistor_ps, &top, &bottom);
    }

    // Folded-cascode amplifier, B on the first input
    cell.mos("tail", tail, "tail", "MIRROR", "VIN", "VIN");
    cell.mos("input_b", input, "fold_b", "B", "tail", "VIN");
    cell.mos("input_a", input, "fold_a", "A", "tail", "VIN");
    let sink = fixed(NMOS, "20u", "10u", 4);
    cell.mos("sink_b", &sink, "fold_b", "SINK", "VSS", "VSS");
    cell.mos("sink_a", &sink, "fold_a", "SINK", "VSS", "VSS");
    cell.mos("sink_feed", mirror, "SINK", "MIRROR", "VIN", "VIN");
    cell.mos("sink_diode", &sink, "SINK", "SINK", "VSS", "VSS");

    // The folded cascodes take node A as their gate, which bounds the fold
    // nodes at every current and keeps the pair inside its input range.
    let fold_cascode = fixed(NMOS, "20u", "1u", 4);
    let fold_mirror = fixed(PMOS, "10u", "10u", 2);
    cell.mos("fold_cascode_b", &fold_cascode, "fold_top", "A", "fold_b", "VSS");
    cell.mos("fold_cascode_a", &fold_cascode, "MIRROR", "A", "fold_a", "VSS");
    cell.mos("fold_diode", &fold_mirror, "fold_top", "fold_top", "VIN", "VIN");
    cell.mos("fold_mirror", &fold_mirror, "MIRROR", "fold_top", "VIN", "VIN");

    // Bias lines
    let bias_diode = fixed(NMOS, "5u", "10u", 1);
    cell.mos("bias_feed", bias_copy, "BIAS", "MIRROR", "VIN", "VIN");
    cell.mos("bias_diode", &bias_diode, "BIAS", "BIAS", "VSS", "VSS");

    // The cascode gate follows the mirror gate one nmos VGS below it, so
    // the cascodes conduct as soon as the mirrors do during start-up.
    let cascode_load = fixed(NMOS, "0.3u", "20u", 1);
    cell.mos("cascode_follower", &fixed(NMOS, "2u", "1u", 1), "VIN", "MIRROR", "CASCODE", "VSS");
    cell.mos("cascode_load_1", &cascode_load, "CASCODE", "EN", "cascode_load", "VSS");
    cell.mos("cascode_load_2", &cascode_load, "cascode_load", "EN", "VSS", "VSS");
    cell.mos("cascode_n_feed", bias_copy, "CASCODE_N", "MIRROR", "VIN", "VIN");
    cell.mos("cascode_n_diode", &fixed(NMOS, "1u", "10u", 1), "CASCODE_N", "CASCODE_N", "VSS", "VSS");
    cell.mos("replica_gate_feed", bias_copy, "replica_gate", "MIRROR", "VIN", "VIN");
    let stack = fixed(NMOS, "2u", "2u", 1);
    cell.mos("replica_gate_upper", &stack, "replica_gate", "replica_gate", "replica_stack", "VSS");
    cell.mos("replica_gate_lower", &stack, "replica_stack", "replica_stack", "VSS", "VSS");

    // Start-up release: Q1 replica on A, its cascode and mirror
    for index in 1..=fields.count("replica_units")? {
        cell.npn(&format!("replica_{index}"), &unit.npn_le, &unit.npn_we, "replica_collector", "A");
    }
    cell.mos("replica_cascode", fields.device("replica_cascode")?, "replica_top", "replica_gate", "replica_collector", "VSS");
    cell.mos("replica_diode", &fixed(PMOS, "1u", "2u", 1), "replica_top", "replica_top", "VIN", "VIN");
    cell.mos("replica_copy", &fixed(PMOS, "8u", "2u", 1), "released", "replica_top", "VIN", "VIN");
    cell.mos("compare", &fixed(NMOS, "0.3u", "10u", 1), "released", "BIAS", "VSS", "VSS");
    cell.mos("keeper", &fixed(NMOS, "5u", "0.45u", 1), "released", "VSS", "VSS", "VSS");

    // A stack of diode-connected nmos across VIN runs in weak inversion, and
    // its copy holds the release node low while the core carries no current,
    // also during a slow VIN ramp.
    let weak = fixed(NMOS, "0.3u", "20u", 1);
    for index in 1..=DEFAULT_STACK {
        let top = if index == 1 { "VIN".to_string() } else { format!("default_{}", index - 1) };
        let bottom = if index == DEFAULT_STACK { "VSS".to_string() } else { format!("default_{index}") };
        cell.mos(&format!("default_{index}"), &weak, &top, &top, &bottom, "VSS");
    }
    cell.mos("default_pull", &weak, "released", &format!("default_{}", DEFAULT_STACK - 1), "VSS", "VSS");

    // Pull on the gate line until released
    let inverter_p = fixed(PMOS, "0.5u", "0.4u", 1);
    let inverter_n = fixed(NMOS, "0.3u", "0.45u", 1);
    cell.mos("start_p", &inverter_p, "start", "released", "VIN", "VIN");
    cell.mos("start_n", &inverter_n, "start", "released", "VSS", "VSS");
    cell.mos("pull", fields.device("startup_pull")?, "MIRROR", "start", "pull_source", "VSS");
    cell.mos("pull_enable", &fixed(NMOS, "1u", "0.45u", 1), "pull_source", "EN", "pull_1", "VSS");
    for index in 1..=PULL_UNITS {
        let bottom = if index == PULL_UNITS { "VSS".to_string() } else { format!("pull_{}", index + 1) };
        cell.rppd(&format!("pull_{index}"), &unit.resistor_w, &unit.resistor_l, &unit.resistor_ps, &format!("pull_{index}"), &bottom);
    }

    // The pull sets the gate line through two diode-connected mirror copies,
    // and its rppd string fixes its current within the supply range, so the
    // core starts near its operating current instead of slewing past it.
    cell.mos("start_diode_1", mirror, "start_diode", "start_diode", "VIN", "VIN");
    cell.mos("start_diode_2", mirror, "start_diode", "start_diode", "VIN", "VIN");
    cell.mos("start_switch", &fixed(PMOS, "1u", "0.4u", 1), "MIRROR", "released", "start_diode", "VIN");

    // Released signal
    cell.mos("ready_1p", &inverter_p, "not_ready", "released", "VIN", "VIN");
    cell.mos("ready_1n", &inverter_n, "not_ready", "released", "VSS", "VSS");
    cell.mos("ready_2p", &inverter_p, "READY", "not_ready", "VIN", "VIN");
    cell.mos("ready_2n", &inverter_n, "READY", "not_ready", "VSS", "VSS");

    // Power-down switches
    let off_p = fixed(PMOS, "1u", "0.4u", 1);
    let off_n = fixed(NMOS, "1u", "0.45u", 1);
    cell.mos("off_mirror", &off_p, "MIRROR", "EN", "VIN", "VIN");
    cell.mos("off_cascode", &off_p, "CASCODE", "EN", "VIN", "VIN");
    for net in ["BIAS", "CASCODE_N", "SINK", "replica_gate", "released", "tail", "fold_a", "fold_b"] {
        cell.mos(&format!("off_{}", net.to_lowercase()), &off_n, net, "DISABLE", "VSS", "VSS");
    }
    Ok(cell.finish())
}

// ============================================================================
// Placement
// ============================================================================

/// The groups that must match; every other device is packed into rows by its kind.
pub fn placement() -> Placement {
    Placement {
        ground: "VSS",
        groups: vec![
            Group::matched("mirror", &["xmirror_a", "xmirror_b", "xmirror_reference"]),
            Group::matched("cascode", &["xcascode_a", "xcascode_b", "xcascode_reference"]),
            Group::matched("input", &["xinput_a", "xinput_b"]),
            Group::matched("sink", &["xsink_a", "xsink_b"]),
            Group::string("r2", "xr2_"),
        ],
    }
}

/// The drawn cell, with bgr_core as its subcell.
pub fn draw(list: &DeviceList, cells: &BTreeMap<String, DeviceCell>, core: &Cell) -> Result<Cell, String> {
    let subcells = BTreeMap::from([(core.name.clone(), core.clone())]);
    block::draw(list, &placement(), cells, &subcells)
}
