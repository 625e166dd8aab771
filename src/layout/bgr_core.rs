// ----------------------------------------------------------------------------
// layout/bgr_core.rs    Placement and routing of the bandgap core
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::devices::{Device, DeviceList, Kind, Slot};
use crate::layout::geometry::{Cell, Rect};
use crate::layout::guard_ring;
use crate::layout::pcell::DeviceCell;
use crate::layout::rules::*;

// ============================================================================
// Floor plan
// ============================================================================

const ARRAY_PITCH_X:   i64 = 6_700;
const ARRAY_PITCH_Y:   i64 = 7_110;
const RESISTOR_PITCH:  i64 = 1_320;  // keeps neighbouring SalBlock 0.5 um apart (Sal.b)
const TRACK_OFFSET:    i64 = 600;    // pin edge to the first track centre
const BLOCK_GAP:       i64 = 1_500;  // array top to the lowest resistor track
const STRAP_WIDTH:     i64 = 300;    // collector to base strap, clear of the wide-Metal1 rule
const PAD_HEIGHT:      i64 = MN_A;   // collector pads sit between the emitter bar and the cell edge

fn array_origin(row: u32, column: u32) -> (i64, i64) {
    (column as i64 * ARRAY_PITCH_X, -(row as i64) * ARRAY_PITCH_Y)
}

fn single_variant<'a>(list: &DeviceList, cells: &'a BTreeMap<String, DeviceCell>, pick: fn(&Kind) -> bool) -> Result<&'a DeviceCell, String> {
    let mut variants: Vec<String> = list.devices.iter().filter(|device| pick(&device.kind)).map(|device| device.kind.variant()).collect();
    variants.sort();
    variants.dedup();
    match variants.as_slice() {
        [only] => cells.get(only).ok_or_else(|| format!("no device cell {only}")),
        _      => Err(format!("{} expects one drawn variant of each device, found {variants:?}", list.cell)),
    }
}

// ============================================================================
// Horizontal tracks
// ============================================================================

struct Segment {
    net:   String,
    x0:    i64,
    x1:    i64,
    taps:  Vec<i64>,
    track: usize,
}

/// Gives each segment the track nearest the pins that no other segment of the row overlaps.
fn assign_tracks(segments: &mut [Segment]) -> usize {
    segments.sort_by_key(|segment| (segment.x0, segment.x1));
    let mut ends: Vec<i64> = Vec::new();
    for segment in segments.iter_mut() {
        let free = ends.iter().position(|end| *end + WIRE + MN_B <= segment.x0);
        let track = match free {
            Some(track) => track,
            None        => { ends.push(i64::MIN); ends.len() - 1 }
        };
        ends[track] = segment.x1;
        segment.track = track;
    }
    ends.len()
}

// ============================================================================
// npn13G2 array
// ============================================================================

/// A collector net leaving the array on Metal4, from the row it starts in.
struct Exit {
    net: String,
    x:   i64,
    y:   i64,
}

struct Array {
    extent: Rect,
    exits:  Vec<Exit>,
    bars:   Vec<(i64, i64)>,
}

/// A Metal4 line over the array: the strap of one group of rows, or the exit of a bus.
struct Line {
    strap: Option<u32>,
    net:   String,
    x:     i64,
}

fn draw_array(cell: &mut Cell, devices: &[&Device], npn: &DeviceCell, leaving: &BTreeSet<String>) -> Result<Array, String> {
    let collector = npn.terminal("C")?.rect;
    let base      = npn.terminal("B")?.rect;
    let emitter   = npn.terminal("E")?.rect;
    let pad_y     = (collector.y0 + collector.y1) / 2;

    let mut net_at: BTreeMap<(u32, u32), String> = BTreeMap::new();
    let mut straps: BTreeMap<u32, (String, BTreeSet<u32>)> = BTreeMap::new();
    let mut strapped_x: Vec<i64> = Vec::new();
    for device in devices {
        let Slot::Array { row, column, strap } = device.slot else { continue };
        let (x, y) = array_origin(row, column);
        cell.place(&device.kind.variant(), x, y);
        let node = device.net("C").ok_or_else(|| format!("{} has no collector net", device.name))?;
        if device.net("B") != Some(node) {
            return Err(format!("{} is not diode connected", device.name));
        }
        if device.net("E") != Some("VSS") {
            return Err(format!("{} has its emitter off VSS", device.name));
        }
        net_at.insert((row, column), node.to_string());

        // Collector to base straps
        for (x0, x1) in [(collector.x0, collector.x0 + STRAP_WIDTH), (collector.x1 - STRAP_WIDTH, collector.x1)] {
            cell.wire(Metal::Metal1, Rect::new(x + x0, y + base.y0, x + x1, y + collector.y1));
            if node == "VSS" {
                let (centre_x, _) = Rect::new(x0, 0, x1, 0).centre();
                let centre_y = (emitter.y0 + emitter.y1) / 2 / GRID * GRID;
                cell.add(VIA1, Rect::centred(x + centre_x, y + centre_y, VN_A, VN_A));
            }
        }

        // Collector up to Metal3, and the unit's row into its strap
        match (node, strap) {
            ("VSS", None) => {}
            (_, Some(strap)) => {
                cell.via_stack(x, y + pad_y, Metal::Metal1, Metal::Metal3, PAD_HEIGHT);
                strapped_x.push(x);
                let entry = straps.entry(strap).or_insert_with(|| (node.to_string(), BTreeSet::new()));
                if entry.0 != node {
                    return Err(format!("strap {strap} joins {} and {node}", entry.0));
                }
                entry.1.insert(row);
            }
            (_, None) => return Err(format!("{} on {node} has no strap", device.name)),
        }
    }
    let rows    = net_at.keys().map(|(row, _)| row + 1).max().ok_or("the array is empty")?;
    let columns = net_at.keys().map(|(_, column)| column + 1).max().unwrap_or(0);
    if net_at.len() != (rows * columns) as usize {
        return Err(format!("the array holds {} of {} units", net_at.len(), rows * columns));
    }
    let left  = strapped_x.iter().copied().min().ok_or("the array has no strapped unit")? + npn.bbox.x0;
    let right = strapped_x.iter().copied().max().unwrap_or(0) + npn.bbox.x1;

    // Metal3 bar along each strapped row
    let mut row_net: BTreeMap<u32, String> = BTreeMap::new();
    for (net, strap_rows) in straps.values() {
        for row in strap_rows {
            if let Some(other) = row_net.insert(*row, net.clone()) {
                return Err(format!("array row {row} holds {other} and {net}"));
            }
            let (_, y) = array_origin(*row, 0);
            cell.wire(Metal::Metal3, Rect::new(left + MN_B, y + pad_y - PAD_HEIGHT / 2, right - MN_B, y + pad_y + PAD_HEIGHT / 2));
        }
    }
    for ((row, _), net) in &net_at {
        if net != "VSS" && row_net.get(row) != Some(net) {
            return Err(format!("array row {row} mixes {net} with another net"));
        }
    }

    // Strap lines spread over the active width, bus exits in the middle
    let mut strap_count: BTreeMap<&str, u32> = BTreeMap::new();
    for (net, _) in straps.values() {
        *strap_count.entry(net.as_str()).or_insert(0) += 1;
    }
    let buses: Vec<String> = strap_count.iter().filter(|(_, count)| **count > 1).map(|(net, _)| net.to_string()).collect();
    if buses.len() > 1 {
        return Err(format!("the array has one bus row, and {buses:?} each need one"));
    }
    let mut lines: Vec<Line> = straps.iter().map(|(strap, (net, _))| Line { strap: Some(*strap), net: net.clone(), x: 0 }).collect();
    for net in buses.iter().filter(|net| leaving.contains(*net)) {
        lines.insert(lines.len() / 2, Line { strap: None, net: net.clone(), x: 0 });
    }
    let margin = MN_B + VN_C1 + VN_A / 2;
    let pitch = (right - left - 2 * margin) / lines.len() as i64 / GRID * GRID;
    if pitch < WIRE + MN_B {
        return Err(format!("{} strap lines do not fit across the array", lines.len()));
    }
    for (index, line) in lines.iter_mut().enumerate() {
        line.x = left + margin + index as i64 * pitch + pitch / 2 / GRID * GRID;
    }

    // Straps, bus and exits
    if row_net.contains_key(&0) {
        return Err("the top array row carries the bus and must hold dummies only".to_string());
    }
    let (_, bus_y) = array_origin(0, 0);
    let bus_y = bus_y + pad_y;
    let mut exits = Vec::new();
    for line in &lines {
        let on_bus = buses.contains(&line.net);
        let Some(strap) = line.strap else {
            cell.add(VIA3, Rect::centred(line.x, bus_y, VN_A, VN_A));
            exits.push(Exit { net: line.net.clone(), x: line.x, y: bus_y });
            continue;
        };
        let strap_rows = &straps[&strap].1;
        let highest = *strap_rows.first().ok_or("a strap holds no row")?;
        let lowest  = *strap_rows.last().unwrap_or(&highest);
        for row in strap_rows {
            let (_, y) = array_origin(*row, 0);
            cell.add(VIA3, Rect::centred(line.x, y + pad_y, VN_A, VN_A));
        }
        let (_, low) = array_origin(lowest, 0);
        let (_, high) = array_origin(highest, 0);
        let top = if on_bus { bus_y } else { high + pad_y };
        cell.vertical(Metal::Metal4, line.x, low + pad_y - PAD_LENGTH / 2, top);
        if on_bus {
            cell.add(VIA3, Rect::centred(line.x, bus_y, VN_A, VN_A));
        } else if leaving.contains(&line.net) {
            exits.push(Exit { net: line.net.clone(), x: line.x, y: top });
        }
    }
    for net in &buses {
        let on_net: Vec<i64> = lines.iter().filter(|line| &line.net == net).map(|line| line.x).collect();
        let (low, high) = (on_net.iter().copied().min().unwrap_or(0), on_net.iter().copied().max().unwrap_or(0));
        cell.horizontal(Metal::Metal3, low, high, bus_y);
    }

    // Emitter bars, one per row
    let bars = (0..rows).map(|row| {
        let (_, y) = array_origin(row, 0);
        (y + emitter.y0, y + emitter.y1)
    }).collect();

    let (x_first, top) = array_origin(0, 0);
    let (x_last, bottom) = array_origin(rows - 1, columns - 1);
    let extent = Rect::new(x_first + npn.bbox.x0, bottom + npn.bbox.y0, x_last + npn.bbox.x1, top + npn.bbox.y1);
    Ok(Array { extent, exits, bars })
}

// ============================================================================
// Resistor rows
// ============================================================================

struct Ports {
    a:      Option<Rect>,
    b:      Option<Rect>,
    probes: Vec<(String, Rect)>,
    vss:    Vec<i64>,
    extent: Rect,
}

/// Tracks of one side of one row, keyed by net.
#[derive(Default)]
struct Side {
    segments: Vec<Segment>,
    tracks:   i64,
}

/// A vertical Metal3 link joining the tracks of one net in several rows.
struct Link {
    net: String,
    x:   i64,
}

/// A column gap for the link of `net`, near its taps and clear of array exits and other links.
fn link_column(taps: &[i64], exits: &[Exit], links: &[Link], row_x0: i64, columns: i64) -> Result<i64, String> {
    let centre = taps.iter().sum::<i64>() / taps.len().max(1) as i64;
    let clearance = PAD_LENGTH / 2 + WIRE / 2 + MN_B;
    (0..columns - 1)
        .map(|column| row_x0 + column * RESISTOR_PITCH + RESISTOR_PITCH / 2)
        .filter(|x| exits.iter().all(|exit| (exit.x - x).abs() > clearance))
        .filter(|x| links.iter().all(|link| (link.x - x).abs() >= RESISTOR_PITCH))
        .min_by_key(|x| (x - centre).abs())
        .ok_or_else(|| "no free column for a link between resistor rows".to_string())
}

fn draw_resistors(cell: &mut Cell, devices: &[&Device], unit: &DeviceCell, array: &Array) -> Result<Ports, String> {
    let lower_pin = unit.terminal("1")?.rect;
    let upper_pin = unit.terminal("2")?.rect;
    let resistors: Vec<(u32, u32, &Device)> = devices.iter().filter_map(|device| match device.slot {
        Slot::Resistor { row, column } => Some((row, column, *device)),
        _                              => None,
    }).collect();
    let columns = resistors.iter().map(|(_, column, _)| *column as i64 + 1).max().ok_or("the resistor rows are empty")?;
    let pin_x = (lower_pin.x0 + lower_pin.x1) / 2;
    let (array_centre, _) = array.extent.centre();
    let row_x0 = array_centre - (columns - 1) * RESISTOR_PITCH / 2 - pin_x;
    let row_x1 = row_x0 + (columns - 1) * RESISTOR_PITCH + unit.bbox.x1;
    let tap_x = |column: u32| row_x0 + column as i64 * RESISTOR_PITCH + pin_x;

    // Taps by row, side and net; side 0 is below a row, side 1 above
    let mut taps: BTreeMap<(u32, u32, String), Vec<i64>> = BTreeMap::new();
    for (row, column, device) in &resistors {
        for (terminal, side) in [("1", 0), ("2", 1)] {
            let net = device.net(terminal).ok_or_else(|| format!("{} terminal {terminal} open", device.name))?;
            taps.entry((*row, side, net.to_string())).or_default().push(tap_x(*column));
        }
    }
    for exit in &array.exits {
        taps.entry((0, 0, exit.net.clone())).or_default().push(exit.x);
    }

    // Links for nets that reach more than one row
    let mut groups: BTreeMap<String, Vec<(u32, u32)>> = BTreeMap::new();
    for (row, side, net) in taps.keys() {
        groups.entry(net.clone()).or_default().push((*row, *side));
    }
    let mut links: Vec<Link> = Vec::new();
    for (net, places) in &groups {
        let rows: Vec<u32> = places.iter().map(|(row, _)| *row).collect();
        if net == "VSS" || rows.iter().all(|row| *row == rows[0]) {
            continue;
        }
        let points: Vec<i64> = places.iter().flat_map(|(row, side)| taps[&(*row, *side, net.clone())].clone()).collect();
        let x = link_column(&points, &array.exits, &links, row_x0, columns)?;
        for (row, side) in places {
            taps.get_mut(&(*row, *side, net.clone())).ok_or("link lost its taps")?.push(x);
        }
        links.push(Link { net: net.clone(), x });
    }

    // Segments and tracks
    let mut sides: BTreeMap<(u32, u32), Side> = BTreeMap::new();
    for ((row, side, net), points) in taps {
        let mut x0 = points.iter().copied().min().unwrap_or(0);
        let mut x1 = points.iter().copied().max().unwrap_or(0);
        if net == "VSS" {
            x0 = x0.min(row_x0 - RING_CLEAR).min(array.extent.x0);
            x1 = x1.max(row_x1 + RING_CLEAR).max(array.extent.x1);
        }
        sides.entry((row, side)).or_default().segments.push(Segment { net, x0, x1, taps: points, track: 0 });
    }
    let rows = resistors.iter().map(|(row, _, _)| *row).max().unwrap_or(0) + 1;
    for row in 0..rows {
        for side in 0..2 {
            let entry = sides.entry((row, side)).or_default();
            entry.tracks = assign_tracks(&mut entry.segments).max(1) as i64;
        }
    }

    // Rows stacked above the array
    let mut row_y = Vec::new();
    let mut floor = array.extent.y1 + BLOCK_GAP;
    for row in 0..rows {
        let y = floor + (sides[&(row, 0)].tracks - 1) * TRACK_PITCH + TRACK_OFFSET - lower_pin.y0;
        row_y.push(y);
        floor = y + upper_pin.y1 + TRACK_OFFSET + sides[&(row, 1)].tracks * TRACK_PITCH;
    }
    for (row, column, device) in &resistors {
        cell.place(&device.kind.variant(), row_x0 + *column as i64 * RESISTOR_PITCH, row_y[*row as usize]);
    }
    let track_y = |row: u32, side: u32, track: i64| {
        let base = row_y[row as usize];
        if side == 1 {
            base + upper_pin.y1 + TRACK_OFFSET + track * TRACK_PITCH
        } else {
            base + lower_pin.y0 - TRACK_OFFSET - track * TRACK_PITCH
        }
    };

    // Tracks, pin stubs and array exits
    let top_row = rows - 1;
    let mut ports = Ports {
        a:      None,
        b:      None,
        probes: Vec::new(),
        vss:    Vec::new(),
        extent: Rect::new(row_x0 + unit.bbox.x0, track_y(0, 0, sides[&(0, 0)].tracks - 1) - WIRE,
                          row_x1, track_y(top_row, 1, sides[&(top_row, 1)].tracks - 1) + WIRE),
    };
    let mut link_ends: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    for ((row, side), entry) in &sides {
        let pin = if *side == 1 { upper_pin } else { lower_pin };
        for segment in &entry.segments {
            let y = track_y(*row, *side, segment.track as i64);
            cell.horizontal(Metal::Metal2, segment.x0, segment.x1, y);
            match segment.net.as_str() {
                "VSS"                          => ports.vss.push(y),
                "B" if ports.b.is_none()       => ports.b = Some(Rect::new(segment.x0, y - WIRE / 2, segment.x1, y + WIRE / 2)),
                _                              => {}
            }
            for x in &segment.taps {
                let exit = array.exits.iter().find(|exit| exit.net == segment.net && exit.x == *x && (*row, *side) == (0, 0));
                let link = links.iter().find(|link| link.net == segment.net && link.x == *x);
                if let Some(exit) = exit {
                    cell.vertical(Metal::Metal4, exit.x, exit.y, y);
                    cell.via_stack(exit.x, y, Metal::Metal2, Metal::Metal4, WIRE);
                    let shape = Rect::new(exit.x - WIRE / 2, array.extent.y1, exit.x + WIRE / 2, y);
                    match exit.net.as_str() {
                        "A" => ports.a = Some(shape),
                        _   => ports.probes.push((exit.net.clone(), shape)),
                    }
                } else if link.is_some() {
                    cell.add(VIA2, Rect::centred(*x, y, VN_A, VN_A));
                    link_ends.entry(segment.net.clone()).or_default().push(y);
                } else {
                    cell.vertical(Metal::Metal1, *x, row_y[*row as usize] + (pin.y0 + pin.y1) / 2, y);
                    cell.add(VIA1, Rect::centred(*x, y, VN_A, VN_A));
                }
            }
        }
    }
    for link in &links {
        let ends = link_ends.get(&link.net).ok_or("a link has no ends")?;
        let (low, high) = (ends.iter().copied().min().unwrap_or(0), ends.iter().copied().max().unwrap_or(0));
        cell.vertical(Metal::Metal3, link.x, low, high);
    }
    Ok(ports)
}

// ============================================================================
// Cell
// ============================================================================

pub fn build(list: &DeviceList, cells: &BTreeMap<String, DeviceCell>) -> Result<Cell, String> {
    let mut cell = Cell::new(&list.cell);
    let npn = single_variant(list, cells, |kind| matches!(kind, Kind::Npn { .. }))?;
    let unit = single_variant(list, cells, |kind| matches!(kind, Kind::Rppd { .. }))?;
    let devices: Vec<&Device> = list.devices.iter().collect();
    let leaving: BTreeSet<String> = list.devices.iter()
        .filter(|device| !matches!(device.slot, Slot::Array { .. }))
        .flat_map(|device| device.terminals.iter().map(|(_, net)| net.clone()))
        .collect();
    let array = draw_array(&mut cell, &devices, npn, &leaving)?;
    let ports = draw_resistors(&mut cell, &devices, unit, &array)?;

    // Guard ring around both blocks
    let ring = guard_ring::draw(&mut cell, array.extent.union(&ports.extent).grown(RING_CLEAR));
    let left  = ring.inner.x0 - RING_WIDTH / 2;
    let right = ring.inner.x1 + RING_WIDTH / 2;

    // Emitter bars and supply tracks onto the ring
    for (y0, y1) in &array.bars {
        cell.wire(Metal::Metal2, Rect::new(ring.inner.x0 - RING_WIDTH, *y0, ring.inner.x1 + RING_WIDTH, *y1));
        for x in [left, right] {
            let mut y = y0 + VN_C1 + VN_A / 2;
            while y + VN_A / 2 + VN_C1 <= *y1 {
                cell.add(VIA1, Rect::centred(x, y, VN_A, VN_A));
                y += VN_A + VN_B;
            }
        }
    }
    for y in &ports.vss {
        cell.horizontal(Metal::Metal2, left, right, *y);
        for x in [left, right] {
            cell.add(VIA1, Rect::centred(x, *y, VN_A, VN_A));
        }
    }

    // Port labels
    cell.label(Metal::Metal4, "A", ports.a.ok_or("net A has no exit from the array")?);
    cell.label(Metal::Metal2, "B", ports.b.ok_or("net B has no track")?);
    cell.label(Metal::Metal1, "VSS", ring.label);
    for (net, rect) in &ports.probes {
        cell.label(Metal::Metal4, net, *rect);
    }
    cell.boundary = Some(ring.outer);
    cell.translate(-ring.outer.x0, -ring.outer.y0);
    Ok(cell)
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::{bgr_core, ArrayPlan, Q2_GROUPS};
    use crate::layout::pcell::read_terminals;
    use crate::record::{Record, GRID_NM};
    use std::path::Path;

    fn drawn() -> Cell {
        let record = Record::parse("designs/ldo12.toml", include_str!("../../designs/ldo12.toml")).expect("record");
        let list = bgr_core(&record.bgr_core);
        let cells = read_terminals(Path::new("tests/cases/pcells/bgr_core.terminals.json")).expect("terminals");
        build(&list, &cells).expect("layout")
    }

    fn segment(net: &str, x0: i64, x1: i64) -> Segment {
        Segment { net: net.to_string(), x0, x1, taps: Vec::new(), track: 0 }
    }

    fn tracks_of(mut segments: Vec<Segment>) -> BTreeMap<String, usize> {
        let count = assign_tracks(&mut segments);
        let tracks: BTreeMap<String, usize> = segments.iter().map(|segment| (segment.net.clone(), segment.track)).collect();
        assert!(tracks.values().all(|track| *track < count));
        tracks
    }

    #[test]
    fn overlapping_segments_take_separate_tracks_in_either_order() {
        let forward = tracks_of(vec![segment("a", 0, 5_000), segment("b", 4_000, 9_000)]);
        let reverse = tracks_of(vec![segment("b", 4_000, 9_000), segment("a", 0, 5_000)]);
        assert_ne!(forward["a"], forward["b"]);
        assert_eq!(forward, reverse);
    }

    #[test]
    fn segments_share_a_track_only_beyond_the_space_rule() {
        let apart = tracks_of(vec![segment("a", 0, 1_000), segment("b", 1_000 + WIRE + MN_B, 2_000)]);
        assert_eq!(apart["a"], apart["b"]);
        let close = tracks_of(vec![segment("a", 0, 1_000), segment("b", 1_000 + WIRE + MN_B - 5, 2_000)]);
        assert_ne!(close["a"], close["b"]);
    }

    #[test]
    fn every_shape_lies_on_the_grid() {
        let cell = drawn();
        for (layer, rect) in &cell.shapes {
            for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
                assert_eq!(value % GRID_NM, 0, "{layer:?} {rect:?}");
            }
        }
        for instance in &cell.instances {
            assert_eq!(instance.x % GRID_NM, 0);
            assert_eq!(instance.y % GRID_NM, 0);
        }
    }

    #[test]
    fn ports_are_labelled_and_devices_lie_inside_the_boundary() {
        let cell = drawn();
        for port in ["A", "B", "VSS"] {
            assert!(cell.labels.iter().any(|label| label.text == port), "port {port} has no label");
        }
        let boundary = cell.boundary.expect("boundary");
        assert_eq!((boundary.x0, boundary.y0), (0, 0));
        assert_eq!(cell.instances.len(), 280 + 110);
        for instance in &cell.instances {
            assert!(instance.x > boundary.x0 && instance.x < boundary.x1 && instance.y > boundary.y0 && instance.y < boundary.y1);
        }
    }

    #[test]
    fn any_unit_count_from_1_to_32_draws() {
        let cells = read_terminals(Path::new("tests/cases/pcells/bgr_core.terminals.json")).expect("terminals");
        let mut core = Record::parse("designs/ldo12.toml", include_str!("../../designs/ldo12.toml")).expect("record").bgr_core;
        for units in [1, 2, 3, 4, 7, 16, 24, 29, 32] {
            let plan = ArrayPlan::new(units).expect("plan");
            core.q1_units    = units;
            core.q2_units    = Q2_GROUPS * units;
            core.npn_dummies = plan.dummies();
            let list = bgr_core(&core);
            let cell = build(&list, &cells).unwrap_or_else(|error| panic!("N = {units}: {error}"));
            assert_eq!(cell.instances.len(), list.devices.len(), "N = {units}");
        }
    }

    #[test]
    fn a_row_of_two_nets_fails() {
        let record = Record::parse("designs/ldo12.toml", include_str!("../../designs/ldo12.toml")).expect("record");
        let mut list = bgr_core(&record.bgr_core);
        let cells = read_terminals(Path::new("tests/cases/pcells/bgr_core.terminals.json")).expect("terminals");
        let unit = list.devices.iter_mut().find(|device| device.name == "xq2_1").expect("xq2_1");
        unit.terminals = vec![
            ("C".to_string(),  "A".to_string()),
            ("B".to_string(),  "A".to_string()),
            ("E".to_string(),  "VSS".to_string()),
            ("BN".to_string(), "VSS".to_string()),
        ];
        let error = build(&list, &cells).expect_err("a strap of two nets must fail");
        assert!(error.contains("joins"), "{error}");
    }

    #[test]
    fn missing_terminal_fails() {
        let record = Record::parse("designs/ldo12.toml", include_str!("../../designs/ldo12.toml")).expect("record");
        let list = bgr_core(&record.bgr_core);
        let mut cells = read_terminals(Path::new("tests/cases/pcells/bgr_core.terminals.json")).expect("terminals");
        for cell in cells.values_mut() {
            cell.terminals.retain(|terminal| terminal.name != "E");
        }
        assert!(build(&list, &cells).is_err());
    }
}
