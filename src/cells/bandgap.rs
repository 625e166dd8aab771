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
use crate::record::{format_nanometres, MosSize, Record, RecordError, Size};

// rppd units of the start-up pull, about 30 uA from the gate line
const PULL_UNITS: u32 = 2;

// Diode-connected devices of the weak default across VIN
const DEFAULT_STACK: u32 = 3;

// The start-up diode is this many mirrors wide
const START_RATIO: u32 = 14;
const START_LENGTH_NM: i64 = 2_000;
const START_FINGER_NM: i64 = 5_000;

// The line copies that feed the tail line and the bias outputs each carry
// this fraction of the branch current
const LINE_SHARE: i64 = 4;

pub const PORTS: [&str; 7] = ["VIN", "VSS", "EN", "VREF", "IBIAS_AMPLIFIER", "IBIAS_PATHS", "READY"];

/// Mirrors on the gate line, and the nets their cascodes feed
pub const MIRRORED: [(&str, &str); 4] = [("a", "A"), ("b", "B"), ("reference", "VREF"), ("line", "line_drain")];

pub fn devices(record: &Record, core: &DeviceList) -> Result<DeviceList, RecordError> {
    let fields = Fields::of(record, "bandgap")?;
    let unit = &record.bgr_core;
    let mirror = fields.device("mirror")?;
    let cascode = fields.device("cascode")?;
    let input = fields.device("amplifier_input")?;
    let tail = fields.device("amplifier_tail")?;
    let mut cell = Schematic::new("bandgap", "Banba reference with mirrors, amplifier, start-up and R2", &PORTS);

    // Enable inverter
    cell.mos("disable_p", &fixed(PMOS, "1u", "0.4u", 1), "disable", "EN", "VIN", "VIN");
    cell.mos("disable_n", &fixed(NMOS, "0.5u", "0.45u", 1), "disable", "EN", "VSS", "VSS");

    // Core and its mirrors, the fourth feeding the second gate line
    cell.instance("core", core, &["A", "B", "VSS"]);
    for (branch, node) in MIRRORED {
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

    // Second gate line: the bias outputs, the amplifier's sinks and the
    // start-up comparison copy the branch current without Rs.
    let line_copy = fixed(NMOS, "5u", "10u", 1);
    cell.mos("line_diode", &fixed(NMOS, "20u", "10u", 4), "line_drain", "line_drain", "VSS", "VSS");
    cell.mos("bias_amplifier", &line_copy, "IBIAS_AMPLIFIER", "line_drain", "VSS", "VSS");
    cell.mos("bias_paths", &line_copy, "IBIAS_PATHS", "line_drain", "VSS", "VSS");
    cell.mos("tail_feed", &line_copy, "tail_gate", "line_drain", "VSS", "VSS");

    // The tail line is drawn at the tail's short length, so that it follows
    // the core within a few hundred nanoseconds of the release.
    cell.mos("tail_diode", &tail_diode(mirror, tail), "tail_gate", "tail_gate", "VIN", "VIN");

    // Folded-cascode amplifier, B on the first input
    cell.mos("tail", tail, "tail", "tail_gate", "VIN", "VIN");
    cell.mos("input_b", input, "fold_b", "B", "tail", "VIN");
    cell.mos("input_a", input, "fold_a", "A", "tail", "VIN");

    // The sinks hang on the line with the tail's own feed, so that neither
    // side of the fold outruns the other while the core starts.
    let sink = fixed(NMOS, "16u", "10u", 4);
    cell.mos("sink_b", &sink, "fold_b", "line_drain", "VSS", "VSS");
    cell.mos("sink_a", &sink, "fold_a", "line_drain", "VSS", "VSS");

    // The folded cascodes take a gate line of their own one nmos VGS above
    // their source, which keeps the fold nodes clear of the sinks' triode.
    // Its feed is a fifth of the tail, so the line stands before the
    // release; a twentieth left the fold dead for a microsecond after it.
    let fold_cascode = fixed(NMOS, "20u", "1u", 4);
    let fold_mirror = fixed(PMOS, "10u", "10u", 2);
    cell.mos("fold_gate_feed", &copy_of(tail, 1, 5), "fold_gate", "tail_gate", "VIN", "VIN");
    cell.mos("fold_gate_diode", &fixed(NMOS, "2u", "20u", 1), "fold_gate", "fold_gate", "VSS", "VSS");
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

    // The release node couples to VIN through the pmos gates it drives, and
    // a VIN ramp lifted it with the core still off. A gate of 16 um2 to VSS
    // holds it near VSS from the first volts.
    cell.mos("released_cap", &fixed(NMOS, "4u", "4u", 1), "VSS", "released", "VSS", "VSS");

    // Until READY, line_low rises whenever the second gate line carries less
    // than its pmos source, 0.39 uA at ss and 2.2 V to 1.29 uA at ff and
    // 2.7 V, a fifth to three fifths of the line's own current. It holds the
    // release node low, so that a replica lit by a ramp on node A cannot
    // release a core whose amplifier has no bias yet, and it holds the fold
    // nodes at VSS, where the ramp would leave them charged. After READY its
    // source is off, and none of it carries current.
    let off_n = fixed(NMOS, "1u", "0.45u", 1);
    cell.mos("line_low_source", &fixed(PMOS, "0.3u", "20u", 1), "line_low_feed", "VSS", "VIN", "VIN");
    cell.mos("line_low_switch", &fixed(PMOS, "0.3u", "0.4u", 1), "line_low", "READY", "line_low_feed", "VIN");
    cell.mos("line_low_sense", &fixed(NMOS, "20u", "10u", 4), "line_low", "line_drain", "VSS", "VSS");
    cell.mos("released_hold", &fixed(NMOS, "1u", "10u", 1), "released", "line_low", "VSS", "VSS");
    cell.mos("fold_hold_a", &off_n, "fold_a", "line_low", "VSS", "VSS");
    cell.mos("fold_hold_b", &off_n, "fold_b", "line_low", "VSS", "VSS");

    // A stack of diode-connected nmos across VIN runs in weak inversion, and
    // its copy keeps the release node low while the core carries no current
    // once VIN is up; it is nanoamperes, and weaker still on a ramp.
    let weak = fixed(NMOS, "0.3u", "20u", 1);
    for index in 1..=DEFAULT_STACK {
        let top = if index == 1 { "VIN".to_string() } else { format!("default_{}", index - 1) };
        let bottom = if index == DEFAULT_STACK { "VSS".to_string() } else { format!("default_{index}") };
        cell.mos(&format!("default_{index}"), &weak, &top, &top, &bottom, "VSS");
    }
    cell.mos("default_pull", &weak, "released", &format!("default_{}", DEFAULT_STACK - 1), "VSS", "VSS");

    // Pull on the gate line until released. The pmos is short, so that the
    // pull's gate follows VIN from the first volts of a ramp, and the nmos
    // long, so that the gate falls only once the start switch, driven by the
    // release node itself, has opened.
    let inverter_p = fixed(PMOS, "0.5u", "0.4u", 1);
    let inverter_n = fixed(NMOS, "0.3u", "0.45u", 1);
    cell.mos("start_p", &fixed(PMOS, "0.3u", "1u", 1), "start", "released", "VIN", "VIN");
    cell.mos("start_n", &fixed(NMOS, "0.3u", "4u", 1), "start", "released", "VSS", "VSS");

    // Two diodes hold the pull's gate, so that its current is one VGS over
    // its rppd string whatever VIN is, and EN opens their path to VSS in
    // power-down. They are wide for the short pmos, which leaves the gate at
    // 1.62 V to 1.86 V from ss to ff during the pull.
    let clamp = fixed(NMOS, "8u", "1u", 2);
    cell.mos("pull_clamp_upper", &clamp, "start", "start", "pull_clamp", "VSS");
    cell.mos("pull_clamp_lower", &clamp, "pull_clamp", "pull_clamp", "clamp_enable", "VSS");
    cell.mos("clamp_enable", &fixed(NMOS, "1u", "0.45u", 1), "clamp_enable", "EN", "VSS", "VSS");
    cell.mos("pull", fields.device("startup_pull")?, "start_diode", "start", "pull_source", "VSS");
    cell.mos("pull_enable", &fixed(NMOS, "5u", "0.45u", 1), "pull_source", "EN", "pull_1", "VSS");
    for index in 1..=PULL_UNITS {
        let bottom = if index == PULL_UNITS { "VSS".to_string() } else { format!("pull_{}", index + 1) };
        cell.rppd(&format!("pull_{index}"), &unit.resistor_w, &unit.resistor_l, &unit.resistor_ps, &format!("pull_{index}"), &bottom);
    }

    // The pull sets the gate line through a diode START_RATIO mirrors wide,
    // and its rppd string fixes its current within the supply range, so the
    // core starts near its operating current instead of slewing past it.
    cell.mos("start_diode", &start_diode(mirror), "start_diode", "start_diode", "VIN", "VIN");
    cell.mos("start_switch", &fixed(PMOS, "10u", "0.4u", 2), "MIRROR", "released", "start_diode", "VIN");

    // Released signal
    cell.mos("ready_1p", &inverter_p, "not_ready", "released", "VIN", "VIN");
    cell.mos("ready_1n", &inverter_n, "not_ready", "released", "VSS", "VSS");
    cell.mos("ready_2p", &inverter_p, "READY", "not_ready", "VIN", "VIN");
    cell.mos("ready_2n", &inverter_n, "READY", "not_ready", "VSS", "VSS");

    // Power-down switches
    let off_p = fixed(PMOS, "1u", "0.4u", 1);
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

/// The tail line's diode: a quarter of a mirror, the line copy's share of
/// the branch current, at the tail's length, so that the tail carries the
/// branch current times its width over the mirror's
fn tail_diode(mirror: &MosSize, tail: &MosSize) -> MosSize {
    let quarter = MosSize { device: mirror.device.clone(), w: mirror.w.clone(), l: tail.l.clone(), ng: mirror.ng };
    copy_of(&quarter, 1, LINE_SHARE)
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

// ============================================================================
// Placement
// ============================================================================

/// The groups that must match; every other device is packed into rows by its kind.
pub fn placement() -> Placement {
    Placement {
        ground: "VSS",
        groups: vec![
            Group::matched("mirror", &["xmirror_a", "xmirror_b", "xmirror_reference", "xmirror_line"]),
            Group::matched("cascode", &["xcascode_a", "xcascode_b", "xcascode_reference", "xcascode_line"]),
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

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::bgr_core;
    use crate::devices::Kind;
    use crate::layout::pcell::read_terminals;
    use crate::layout::rows::{self, Group, Row, DUMMY, TIE};
    use crate::record::GRID_NM;
    use std::path::Path;
    use std::sync::OnceLock;

    const RECORD:         &str = include_str!("../../designs/ldo12.toml");
    const TERMINALS:      &str = "tests/cases/pcells/bandgap.terminals.json";
    const CORE_TERMINALS: &str = "tests/cases/pcells/bgr_core.terminals.json";
    const MATCHED:        [&[&str]; 4] = [
        &["xmirror_a", "xmirror_b", "xmirror_reference", "xmirror_line"],
        &["xcascode_a", "xcascode_b", "xcascode_reference", "xcascode_line"],
        &["xinput_a", "xinput_b"],
        &["xsink_a", "xsink_b"],
    ];

    fn lists() -> (DeviceList, DeviceList) {
        let record = Record::parse("designs/ldo12.toml", RECORD).expect("record");
        let core = bgr_core::devices(&record.bgr_core).expect("core devices");
        let list = devices(&record, &core).expect("devices");
        (core, list)
    }

    fn cells() -> BTreeMap<String, DeviceCell> {
        read_terminals(Path::new(TERMINALS)).expect("terminals")
    }

    fn core_cell() -> Cell {
        let (core, _) = lists();
        bgr_core::draw(&core, &read_terminals(Path::new(CORE_TERMINALS)).expect("core terminals")).expect("core layout")
    }

    fn drawn() -> &'static Cell {
        static CELL: OnceLock<Cell> = OnceLock::new();
        CELL.get_or_init(|| draw(&lists().1, &cells(), &core_cell()).expect("layout"))
    }

    fn fingers(device: &crate::devices::Device) -> usize {
        match device.kind {
            Kind::Mos { fingers, .. } => fingers as usize,
            _                         => 1,
        }
    }

    /// Rows at a narrow width, which splits the long groups, and at a wide one.
    fn plans() -> Vec<Vec<Row>> {
        let list = lists().1;
        [200_000, 700_000].iter().map(|width| rows::plan(&list, &placement(), &cells(), *width).expect("rows")).collect()
    }

    #[test]
    fn every_shape_lies_on_the_grid() {
        let cell = drawn();
        for (layer, rect) in &cell.shapes {
            for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                assert_eq!(value % GRID_NM, 0, "{layer:?} {rect:?}");
            }
        }
        for label in &cell.labels {
            assert_eq!(label.rect.x0 % GRID_NM + label.rect.y0 % GRID_NM + label.rect.x1 % GRID_NM + label.rect.y1 % GRID_NM, 0, "{}", label.text);
        }
        for instance in &cell.instances {
            assert_eq!(instance.x % GRID_NM, 0);
            assert_eq!(instance.y % GRID_NM, 0);
        }
    }

    #[test]
    fn ports_are_labelled_and_devices_lie_inside_the_boundary() {
        let cell = drawn();
        for port in PORTS {
            assert!(cell.labels.iter().any(|label| label.text == port), "port {port} has no label");
        }
        let boundary = cell.boundary.expect("boundary");
        assert_eq!((boundary.x0, boundary.y0), (0, 0));
        let units: usize = lists().1.devices.iter().filter(|device| !matches!(device.kind, Kind::Cell { .. })).map(fingers).sum();
        assert!(cell.instances.len() > units + 1, "{} instances for {units} units and the core", cell.instances.len());
        assert_eq!(cell.instances.iter().filter(|instance| instance.cell == "bgr_core").count(), 1);
        for instance in &cell.instances {
            assert!(instance.x > boundary.x0 && instance.x < boundary.x1 && instance.y >= boundary.y0 && instance.y < boundary.y1, "{instance:?}");
        }
    }

    #[test]
    fn every_finger_is_drawn_once() {
        let list = lists().1;
        for plan in plans() {
            let mut drawn: BTreeMap<&str, usize> = BTreeMap::new();
            for unit in plan.iter().flat_map(|row| row.units.iter()) {
                *drawn.entry(unit.unit.device.as_str()).or_insert(0) += 1;
            }
            for device in list.devices.iter().filter(|device| !matches!(device.kind, Kind::Cell { .. })) {
                assert_eq!(drawn.get(device.name.as_str()).copied().unwrap_or(0), fingers(device), "{}", device.name);
            }
        }
    }

    #[test]
    fn matched_groups_share_a_centre() {
        for plan in plans() {
            for group in MATCHED {
                // Sums of the body centres and of the row numbers, with the unit count
                let mut sums: BTreeMap<&str, (i64, i64, i64)> = BTreeMap::new();
                for (index, row) in plan.iter().enumerate() {
                    for unit in row.units.iter().filter(|unit| group.contains(&unit.unit.device.as_str())) {
                        let entry = sums.entry(group.iter().find(|name| **name == unit.unit.device).expect("member")).or_insert((0, 0, 0));
                        entry.0 += unit.body.x0 + unit.body.x1;
                        entry.1 += index as i64;
                        entry.2 += 1;
                    }
                }
                let (x, y, count) = sums[group[0]];
                for member in group.iter().skip(1) {
                    let (other_x, other_y, other_count) = sums[member];
                    assert_eq!(x * other_count, other_x * count, "{member} and {} along the row", group[0]);
                    assert_eq!(y * other_count, other_y * count, "{member} and {} across rows", group[0]);
                }
            }
        }
    }

    #[test]
    fn input_pair_is_drawn_abba() {
        for plan in plans() {
            for row in &plan {
                let order: Vec<&str> = row.units.iter().map(|unit| unit.unit.device.as_str()).filter(|name| name.starts_with("xinput_")).collect();
                if !order.is_empty() {
                    assert_eq!(&order[..4], &["xinput_a", "xinput_b", "xinput_b", "xinput_a"]);
                }
            }
        }
    }

    #[test]
    fn matched_rows_and_r2_end_in_dummies_on_the_bulk() {
        let r2: Vec<String> = (1..=29).map(|index| format!("xr2_{index}")).collect();
        let mut groups: Vec<Vec<&str>> = MATCHED.iter().map(|group| group.to_vec()).collect();
        groups.push(r2.iter().map(String::as_str).collect());
        for plan in plans() {
            for row in &plan {
                let units: Vec<&rows::Unit> = row.units.iter().map(|unit| &unit.unit).filter(|unit| unit.device != TIE).collect();
                for group in &groups {
                    let places: Vec<usize> = (0..units.len()).filter(|place| group.contains(&units[*place].device.as_str())).collect();
                    let (Some(first), Some(last)) = (places.first(), places.last()) else { continue };
                    let bulk = units[*first].nets.iter().find(|(terminal, _)| terminal == "B" || terminal == "BN").map(|(_, net)| net.clone()).unwrap_or_default();
                    assert_eq!(places.len(), last - first + 1, "{} is not contiguous", group[0]);
                    for end in [units[first - 1], units[last + 1]] {
                        assert_eq!(end.device, DUMMY, "{}'s row", group[0]);
                        assert!(end.nets.iter().all(|(_, net)| *net == bulk), "{}'s dummy {:?}", group[0], end.nets);
                    }
                }
            }
        }
    }

    #[test]
    fn missing_terminal_fails() {
        let (_, list) = lists();
        for (pcell, terminal) in [("pmosHV", "G"), ("nmosHV", "S"), ("rppd", "2"), ("npn13G2", "E")] {
            let mut cells = cells();
            for cell in cells.values_mut().filter(|cell| cell.name.starts_with(pcell)) {
                cell.terminals.retain(|known| known.name != terminal);
            }
            assert!(block::attempt(&list, &placement(), &cells, &BTreeMap::from([("bgr_core".to_string(), core_cell())]), 300_000).is_err(), "{pcell} without {terminal}");
        }
    }

    #[test]
    fn a_group_of_a_missing_device_fails() {
        let (_, list) = lists();
        let mut plan = placement();
        plan.groups.push(Group::matched("absent", &["xnothing"]));
        let error = rows::plan(&list, &plan, &cells(), 300_000).expect_err("a group of no device must fail");
        assert!(error.contains("xnothing"), "{error}");
    }

    #[test]
    fn an_nmos_off_the_substrate_fails() {
        let (_, mut list) = lists();
        let device = list.devices.iter_mut().find(|device| device.name == "xkeeper").expect("xkeeper");
        device.terminals.retain(|(terminal, _)| terminal != "B");
        device.terminals.push(("B".to_string(), "VIN".to_string()));
        let error = rows::plan(&list, &placement(), &cells(), 300_000).expect_err("an nmos bulk on VIN must fail");
        assert!(error.contains("xkeeper"), "{error}");
    }
}
