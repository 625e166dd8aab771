// ----------------------------------------------------------------------------
// cells/bandgap.rs    Banba reference around bgr_core, with its start-up
// ----------------------------------------------------------------------------

use super::{fixed, Fields, Schematic, NMOS, PMOS};
use crate::devices::DeviceList;
use crate::record::{format_nanometres, MosSize, Record, RecordError, Size};

// rppd units of the start-up pull, about 10 uA from the gate line
const PULL_UNITS: u32 = 20;

// Diode-connected devices of the weak default across VIN
const DEFAULT_STACK: u32 = 3;

// The start-up diode is this many mirrors wide, on a degeneration string
// this many times shorter
const START_RATIO: u32 = 7;
const START_LENGTH_NM: i64 = 2_000;
const START_FINGER_NM: i64 = 5_000;

pub const PORTS: [&str; 7] = ["VIN", "VSS", "EN", "VREF", "IBIAS_AMPLIFIER", "IBIAS_PATHS", "READY"];

/// Degenerated mirrors on the gate line, and the nets their cascodes feed
pub const MIRRORED: [(&str, &str); 4] = [("a", "A"), ("b", "B"), ("reference", "VREF"), ("line", "line_drain")];

pub fn devices(record: &Record, core: &DeviceList) -> Result<DeviceList, RecordError> {
    let fields = Fields::of(record, "bandgap")?;
    let unit = &record.bgr_core;
    let mirror = fields.device("mirror")?;
    let cascode = fields.device("cascode")?;
    let input = fields.device("amplifier_input")?;
    let tail = fields.device("amplifier_tail")?;
    let degeneration_units = fields.count("degeneration_units")?;
    let degeneration_w = fields.length("degeneration_w")?;
    let degeneration_l = fields.length("degeneration_l")?;
    let mut cell = Schematic::new("bandgap", "Banba reference with mirrors, amplifier, start-up and R2", &PORTS);

    // Enable inverter
    cell.mos("disable_p", &fixed(PMOS, "1u", "0.4u", 1), "disable", "EN", "VIN", "VIN");
    cell.mos("disable_n", &fixed(NMOS, "0.5u", "0.45u", 1), "disable", "EN", "VSS", "VSS");

    // Core and its degenerated mirrors, the fourth feeding the second gate line
    cell.instance("core", core, &["A", "B", "VSS"]);
    for (branch, node) in MIRRORED {
        for index in 1..=degeneration_units {
            let top = if index == 1 { "VIN".to_string() } else { format!("degeneration_{branch}_{}", index - 1) };
            let bottom = if index == degeneration_units { format!("source_{branch}") } else { format!("degeneration_{branch}_{index}") };
            cell.rppd(&format!("degeneration_{branch}_{index}"), degeneration_w, degeneration_l, &unit.resistor_ps, &top, &bottom);
        }
        cell.mos(&format!("mirror_{branch}"), mirror, &format!("cascode_{branch}"), "MIRROR", &format!("source_{branch}"), "VIN");
        cell.mos(&format!("cascode_{branch}"), cascode, node, "CASCODE", &format!("cascode_{branch}"), "VIN");
    }

    // R2 string
    let units = fields.count("r2_units")?;
    for index in 1..=units {
        let top = if index == 1 { "VREF".to_string() } else { format!("r2_{}", index - 1) };
        let bottom = if index == units { "VSS".to_string() } else { format!("r2_{index}") };
        cell.rppd(&format!("r2_{index}"), &unit.resistor_w, &unit.resistor_l, &unit.resistor_ps, &top, &bottom);
    }

    // Second gate line: the bias outputs, the amplifier's sinks and the
    // start-up comparison copy the branch current without Rs.
    let line_copy = fixed(NMOS, "5u", "10u", 1);
    cell.mos("line_diode", &fixed(NMOS, "20u", "10u", 4), "line_drain", "line_drain", "VSS", "VSS");
    cell.mos("bias_amplifier", &line_copy, "IBIAS_AMPLIFIER", "line_drain", "VSS", "VSS");
    cell.mos("bias_paths", &line_copy, "IBIAS_PATHS", "line_drain", "VSS", "VSS");
    cell.mos("tail_feed", &line_copy, "tail_gate", "line_drain", "VSS", "VSS");

    // The tail line is drawn at the tail's short length, so that it follows
    // the core within a few hundred nanoseconds of the release.
    cell.mos("tail_diode", &copy_of(tail, 1, 5), "tail_gate", "tail_gate", "VIN", "VIN");

    // Folded-cascode amplifier, B on the first input
    cell.mos("tail", tail, "tail", "tail_gate", "VIN", "VIN");
    cell.mos("input_b", input, "fold_b", "B", "tail", "VIN");
    cell.mos("input_a", input, "fold_a", "A", "tail", "VIN");

    // The sinks hang on the line with the tail's own feed, so that neither
    // side of the fold outruns the other while the core starts.
    let sink = fixed(NMOS, "15u", "10u", 3);
    cell.mos("sink_b", &sink, "fold_b", "line_drain", "VSS", "VSS");
    cell.mos("sink_a", &sink, "fold_a", "line_drain", "VSS", "VSS");

    // The folded cascodes take a gate line of their own one nmos VGS above
    // their source, which keeps the fold nodes clear of the sinks' triode.
    let fold_cascode = fixed(NMOS, "20u", "1u", 4);
    let fold_mirror = fixed(PMOS, "10u", "10u", 2);
    cell.mos("fold_gate_feed", &copy_of(tail, 1, 20), "fold_gate", "tail_gate", "VIN", "VIN");
    cell.mos("fold_gate_diode", &fixed(NMOS, "0.5u", "20u", 1), "fold_gate", "fold_gate", "VSS", "VSS");
    cell.mos("fold_cascode_b", &fold_cascode, "fold_top", "fold_gate", "fold_b", "VSS");
    cell.mos("fold_cascode_a", &fold_cascode, "MIRROR", "fold_gate", "fold_a", "VSS");
    cell.mos("fold_diode", &fold_mirror, "fold_top", "fold_top", "VIN", "VIN");
    cell.mos("fold_mirror", &fold_mirror, "MIRROR", "fold_top", "VIN", "VIN");

    // The cascode gate follows the mirror gate one nmos VGS below it. A copy
    // of the line loads the follower once the core runs, and a stronger
    // load, on only until the release, lets it follow from the first
    // nanoseconds of a start.
    let start_load = fixed(NMOS, "0.3u", "20u", 1);
    cell.mos("cascode_follower", &fixed(NMOS, "2u", "1u", 1), "VIN", "MIRROR", "CASCODE", "VSS");
    cell.mos("cascode_load", &fixed(NMOS, "1u", "10u", 1), "CASCODE", "line_drain", "VSS", "VSS");
    cell.mos("cascode_start_1", &start_load, "CASCODE", "EN", "cascode_start", "VSS");
    cell.mos("cascode_start_2", &start_load, "cascode_start", "start", "VSS", "VSS");

    // Start-up release: Q1 replica on A, its cascode and mirror
    cell.mos("replica_gate_feed", &copy_of(tail, 1, 20), "replica_gate", "tail_gate", "VIN", "VIN");
    let stack = fixed(NMOS, "2u", "2u", 1);
    cell.mos("replica_gate_upper", &stack, "replica_gate", "replica_gate", "replica_stack", "VSS");
    cell.mos("replica_gate_lower", &stack, "replica_stack", "replica_stack", "VSS", "VSS");
    for index in 1..=fields.count("replica_units")? {
        cell.npn(&format!("replica_{index}"), &unit.npn_le, &unit.npn_we, "replica_collector", "A");
    }
    cell.mos("replica_cascode", fields.device("replica_cascode")?, "replica_top", "replica_gate", "replica_collector", "VSS");
    cell.mos("replica_diode", &fixed(PMOS, "1u", "2u", 1), "replica_top", "replica_top", "VIN", "VIN");
    cell.mos("replica_copy", &fixed(PMOS, "8u", "2u", 1), "released", "replica_top", "VIN", "VIN");
    cell.mos("compare", &fixed(NMOS, "1u", "10u", 1), "released", "line_drain", "VSS", "VSS");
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

    // The pull sets the gate line through a degenerated diode START_RATIO
    // mirrors wide, and its rppd string fixes its current within the supply
    // range, so the core starts below its operating current instead of
    // slewing past it.
    if degeneration_units % START_RATIO != 0 {
        return Err(RecordError::Size {
            field:   "bandgap.degeneration_units".to_string(),
            value:   degeneration_units.to_string(),
            message: format!("must be a multiple of {START_RATIO}, the start-up diode's share"),
        });
    }
    let start_units = degeneration_units / START_RATIO;
    for index in 1..=start_units {
        let top = if index == 1 { "VIN".to_string() } else { format!("degeneration_start_{}", index - 1) };
        let bottom = if index == start_units { "source_start".to_string() } else { format!("degeneration_start_{index}") };
        cell.rppd(&format!("degeneration_start_{index}"), degeneration_w, degeneration_l, &unit.resistor_ps, &top, &bottom);
    }
    cell.mos("start_diode", &start_diode(mirror), "start_diode", "start_diode", "source_start", "VIN");
    cell.mos("start_switch", &fixed(PMOS, "1u", "0.4u", 1), "MIRROR", "released", "start_diode", "VIN");

    // Released signal
    cell.mos("ready_1p", &inverter_p, "not_ready", "released", "VIN", "VIN");
    cell.mos("ready_1n", &inverter_n, "not_ready", "released", "VSS", "VSS");
    cell.mos("ready_2p", &inverter_p, "READY", "not_ready", "VIN", "VIN");
    cell.mos("ready_2n", &inverter_n, "READY", "not_ready", "VSS", "VSS");

    // Power-down switches
    let off_p = fixed(PMOS, "1u", "0.4u", 1);
    let off_n = fixed(NMOS, "1u", "0.45u", 1);
    for net in ["MIRROR", "CASCODE", "tail_gate"] {
        cell.mos(&format!("off_{}", net.to_lowercase()), &off_p, net, "EN", "VIN", "VIN");
    }
    for net in ["line_drain", "fold_gate", "replica_gate", "released", "tail", "fold_a", "fold_b"] {
        cell.mos(&format!("off_{}", net.to_lowercase()), &off_n, net, "disable", "VSS", "VSS");
    }
    Ok(cell.finish())
}

/// START_RATIO mirrors in parallel, drawn at a shorter length with the same W/L
fn start_diode(mirror: &MosSize) -> MosSize {
    let width = mirror.w.nanometres * START_RATIO as i64 * START_LENGTH_NM / mirror.l.nanometres;
    let fingers = (width + START_FINGER_NM - 1) / START_FINGER_NM;
    let finger = (width / fingers + 5) / 10 * 10;
    MosSize {
        device: PMOS.to_string(),
        w:      Size { text: format_nanometres(finger * fingers), nanometres: finger * fingers },
        l:      Size { text: format_nanometres(START_LENGTH_NM), nanometres: START_LENGTH_NM },
        ng:     fingers as u32,
    }
}

/// A copy of a device at its length, numerator/denominator as wide, in fingers of 5 um at most
fn copy_of(device: &MosSize, numerator: i64, denominator: i64) -> MosSize {
    let width = device.w.nanometres * numerator / denominator;
    let fingers = (width + START_FINGER_NM - 1) / START_FINGER_NM;
    let finger = (width / fingers + 5) / 10 * 10;
    MosSize {
        device: device.device.clone(),
        w:      Size { text: format_nanometres(finger * fingers), nanometres: finger * fingers },
        l:      device.l.clone(),
        ng:     fingers as u32,
    }
}
