// ----------------------------------------------------------------------------
// cells/bgr_core.rs    Bandgap core devices, counts and placement
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::devices::{Device, DeviceList, Kind, Slot};
use crate::layout::geometry::{Cell, Rect};
use crate::layout::guard_ring;
use crate::layout::pcell::DeviceCell;
use crate::layout::rules::*;
use crate::record::{BgrCore, RecordError};

// ============================================================================
// Array plan
// ============================================================================

pub const MOST_UNITS: u32 = 32;
pub const Q2_GROUPS:  u32 = 8;
const BAND:           u32 = Q2_GROUPS + 1;

/// What one row of the active block holds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum RowKind {
    Q1,
    Q2 { group: u32 },
}

/// The active block of N Q1 and 8N Q2 units inside a ring of dummies.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ArrayPlan {
    pub units:   u32,
    pub columns: u32,
    pub rows:    u32,
}

impl ArrayPlan {
    /// Takes the divisor of N as the column count that makes the block closest to square.
    pub fn new(units: u32) -> Result<ArrayPlan, String> {
        if !(1..=MOST_UNITS).contains(&units) {
            return Err(format!("the array takes 1 to {MOST_UNITS} Q1 units"));
        }
        let columns = (1..=units)
            .filter(|columns| units % columns == 0)
            .min_by_key(|columns| (BAND * units / columns).abs_diff(*columns))
            .unwrap_or(units);
        Ok(ArrayPlan { units, columns, rows: BAND * units / columns })
    }

    /// Units along a side, dummy ring included.
    pub fn side(&self) -> (u32, u32) {
        (self.rows + 2, self.columns + 2)
    }

    pub fn dummies(&self) -> u32 {
        let (rows, columns) = self.side();
        rows * columns - BAND * self.units
    }

    /// Bands of nine rows, each with Q1 in its middle row and one row of each Q2 group.
    pub fn row_kind(&self, row: u32) -> RowKind {
        let offset = row % BAND;
        let middle = BAND / 2;
        match offset.cmp(&middle) {
            std::cmp::Ordering::Equal   => RowKind::Q1,
            std::cmp::Ordering::Less    => RowKind::Q2 { group: offset + 1 },
            std::cmp::Ordering::Greater => RowKind::Q2 { group: offset },
        }
    }
}

// ============================================================================
// Record counts
// ============================================================================

/// The array the record's counts make, if this cell draws them.
fn counts(core: &BgrCore) -> Result<ArrayPlan, RecordError> {
    let fail = |field: &str, value: u32, message: String| RecordError::Size {
        field:   format!("bgr_core.{field}"),
        value:   value.to_string(),
        message,
    };
    let plan = ArrayPlan::new(core.q1_units).map_err(|message| fail("q1_units", core.q1_units, message))?;
    if core.q2_units != Q2_GROUPS * core.q1_units {
        return Err(fail("q2_units", core.q2_units, format!("Q2 holds {} units, eight for each Q1 unit", Q2_GROUPS * core.q1_units)));
    }
    if core.npn_dummies != plan.dummies() {
        let (rows, columns) = plan.side();
        return Err(fail("npn_dummies", core.npn_dummies, format!("the {rows} x {columns} array holds {} dummies", plan.dummies())));
    }
    if core.r0_units == 0 || core.r0_units % 2 != 0 {
        return Err(fail("r0_units", core.r0_units, "R0 needs an even, non-zero count to share between the rows".to_string()));
    }
    if core.r1_units < 2 {
        return Err(fail("r1_units", core.r1_units, "R1 needs a unit in each row".to_string()));
    }
    if core.resistor_dummies != 4 {
        return Err(fail("resistor_dummies", core.resistor_dummies, "the two resistor rows take a dummy at each end".to_string()));
    }
    Ok(plan)
}

// ============================================================================
// Device list
// ============================================================================

struct ResistorString {
    prefix: &'static str,
    start:  &'static str,
    end:    &'static str,
    units:  u32,
}

/// One row of R1 units alternating by string, split around its share of R0.
fn row_pattern(first: (usize, u32), second: (usize, u32), r0_units: u32) -> Vec<usize> {
    let mut remaining = [(first.0, first.1), (second.0, second.1)];
    let left = (first.1 + second.1) / 2;
    let mut pattern = Vec::new();
    for step in 0..left {
        let pick = &mut remaining[(step % 2) as usize];
        pattern.push(pick.0);
        pick.1 -= 1;
    }
    pattern.extend(std::iter::repeat(2).take(r0_units as usize));
    let mut index = if remaining[0].1 > remaining[1].1 { 0 } else { 1 };
    while remaining[index].1 > 0 {
        pattern.push(remaining[index].0);
        remaining[index].1 -= 1;
        index = 1 - index;
    }
    pattern
}

/// The cell's devices, once the record's counts pass its rules.
pub fn devices(core: &BgrCore) -> Result<DeviceList, RecordError> {
    let plan = counts(core)?;
    let npn = Kind::Npn { nx: 1, le: core.npn_le.clone(), we: core.npn_we.clone() };
    let unit = Kind::Rppd { w: core.resistor_w.clone(), l: core.resistor_l.clone(), ps: core.resistor_ps.clone() };
    let mut devices = Vec::new();

    // Common-centroid npn13G2 array
    let (side_rows, side_columns) = plan.side();
    let (mut q1, mut q2, mut dummy) = (0, 0, 0);
    for row in 0..side_rows {
        for column in 0..side_columns {
            let active = row > 0 && row <= plan.rows && column > 0 && column <= plan.columns;
            let (name, node, strap) = match active.then(|| plan.row_kind(row - 1)) {
                Some(RowKind::Q1)           => { q1 += 1; (format!("xq1_{q1}"), "A", Some(0)) }
                Some(RowKind::Q2 { group }) => { q2 += 1; (format!("xq2_{q2}"), "q2_base", Some(group)) }
                None                        => { dummy += 1; (format!("xq_dummy{dummy}"), "VSS", None) }
            };
            devices.push(Device {
                name,
                kind:      npn.clone(),
                terminals: vec![
                    ("C".to_string(),  node.to_string()),
                    ("B".to_string(),  node.to_string()),
                    ("E".to_string(),  "VSS".to_string()),
                    ("BN".to_string(), "VSS".to_string()),
                ],
                slot:      Slot::Array { row, column, strap },
            });
        }
    }

    // Interleaved resistor strings, two rows
    let strings = [
        ResistorString { prefix: "xr1a", start: "A",       end: "VSS", units: core.r1_units },
        ResistorString { prefix: "xr1b", start: "B",       end: "VSS", units: core.r1_units },
        ResistorString { prefix: "xr0",  start: "q2_base", end: "B",   units: core.r0_units },
    ];
    let (larger, smaller) = (core.r1_units - core.r1_units / 2, core.r1_units / 2);
    let rows = [
        row_pattern((0, larger), (1, smaller), core.r0_units / 2),
        row_pattern((1, larger), (0, smaller), core.r0_units / 2),
    ];

    // Chain order runs along the first row and back along the second.
    let mut chains: Vec<Vec<(u32, u32)>> = vec![Vec::new(); strings.len()];
    for (row, pattern) in rows.iter().enumerate() {
        let mut columns: Vec<(u32, usize)> = pattern.iter().enumerate().map(|(column, string)| (column as u32 + 1, *string)).collect();
        if row % 2 == 1 {
            columns.reverse();
        }
        for (column, string) in columns {
            chains[string].push((row as u32, column));
        }
    }
    for (string, chain) in strings.iter().zip(&chains) {
        let node = |step: u32| -> String {
            if step == 0 {
                string.start.to_string()
            } else if step == string.units {
                string.end.to_string()
            } else {
                format!("{}_{}", &string.prefix[1..], step)
            }
        };
        for (index, (row, column)) in chain.iter().enumerate() {
            let index = index as u32;
            let (toward_start, toward_end) = (node(index), node(index + 1));
            let (bottom, top) = if index % 2 == 0 { (toward_start, toward_end) } else { (toward_end, toward_start) };
            devices.push(Device {
                name:      format!("{}_{}", string.prefix, index + 1),
                kind:      unit.clone(),
                terminals: vec![
                    ("1".to_string(),  bottom),
                    ("2".to_string(),  top),
                    ("BN".to_string(), "VSS".to_string()),
                ],
                slot:      Slot::Resistor { row: *row, column: *column },
            });
        }
    }

    // Dummies at both ends of each row
    for (row, pattern) in rows.iter().enumerate() {
        for (side, column) in [0, pattern.len() as u32 + 1].iter().enumerate() {
            devices.push(Device {
                name:      format!("xr_dummy{}", 2 * row + side + 1),
                kind:      unit.clone(),
                terminals: vec![
                    ("1".to_string(),  "VSS".to_string()),
                    ("2".to_string(),  "VSS".to_string()),
                    ("BN".to_string(), "VSS".to_string()),
                ],
                slot:      Slot::Resistor { row: row as u32, column: *column },
            });
        }
    }

    Ok(DeviceList {
        cell:    "bgr_core".to_string(),
        about:   format!("Bandgap core with {} and {} npn13G2 units and rppd branches", core.q1_units, core.q2_units),
        ports:   vec!["A".to_string(), "B".to_string(), "VSS".to_string()],
        devices,
    })
}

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
// Array placement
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

pub fn draw(list: &DeviceList, cells: &BTreeMap<String, DeviceCell>) -> Result<Cell, String> {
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
    use crate::layout::pcell::read_terminals;
    use crate::record::{Record, GRID_NM};
    use std::path::Path;

    const RECORD:    &str = include_str!("../../designs/ldo12.toml");
    const TERMINALS: &str = "tests/cases/pcells/bgr_core.terminals.json";

    fn list() -> DeviceList {
        let record = Record::parse("designs/ldo12.toml", RECORD).expect("record");
        devices(&record.bgr_core).expect("devices")
    }

    fn core_with_units(units: u32) -> BgrCore {
        let mut core = Record::parse("designs/ldo12.toml", RECORD).expect("record").bgr_core;
        let plan = ArrayPlan::new(units).expect("plan");
        core.q1_units    = units;
        core.q2_units    = Q2_GROUPS * units;
        core.npn_dummies = plan.dummies();
        core
    }

    fn drawn() -> Cell {
        let cells = read_terminals(Path::new(TERMINALS)).expect("terminals");
        draw(&list(), &cells).expect("layout")
    }

    /// The message of a record whose counts the cell refuses.
    fn refusal(text: &str) -> String {
        let record = Record::parse("x", text).expect("the record reads its counts unchecked");
        devices(&record.bgr_core).expect_err("must fail").to_string()
    }

    /// Sums of row, column and count for each collector net and each strap.
    fn array_sums(list: &DeviceList) -> (BTreeMap<String, (u32, u32, u32)>, BTreeMap<Option<u32>, u32>) {
        let mut sums: BTreeMap<String, (u32, u32, u32)> = BTreeMap::new();
        let mut straps: BTreeMap<Option<u32>, u32> = BTreeMap::new();
        for device in &list.devices {
            if let Slot::Array { row, column, strap } = device.slot {
                let entry = sums.entry(device.net("C").unwrap_or("").to_string()).or_insert((0, 0, 0));
                entry.0 += row;
                entry.1 += column;
                entry.2 += 1;
                *straps.entry(strap).or_insert(0) += 1;
            }
        }
        (sums, straps)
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
    fn unit_counts_name_their_field() {
        let none = RECORD.replace("q1_units         = 24", "q1_units         = 0");
        assert!(refusal(&none).starts_with("bgr_core.q1_units"), "{}", refusal(&none));
        let many = RECORD.replace("q1_units         = 24", "q1_units         = 33")
                         .replace("q2_units         = 192", "q2_units         = 264");
        assert!(refusal(&many).starts_with("bgr_core.q1_units"), "{}", refusal(&many));
        let short = RECORD.replace("q2_units         = 192", "q2_units         = 184");
        assert!(refusal(&short).starts_with("bgr_core.q2_units"), "{}", refusal(&short));
        let ring = RECORD.replace("npn_dummies      = 64", "npn_dummies      = 63");
        assert!(refusal(&ring).starts_with("bgr_core.npn_dummies"), "{}", refusal(&ring));
    }

    #[test]
    fn resistor_counts_name_their_field() {
        let odd_r0 = RECORD.replace("r0_units         = 6", "r0_units         = 3");
        assert!(refusal(&odd_r0).starts_with("bgr_core.r0_units"), "{}", refusal(&odd_r0));
        let one_r1 = RECORD.replace("r1_units         = 50", "r1_units         = 1");
        assert!(refusal(&one_r1).starts_with("bgr_core.r1_units"), "{}", refusal(&one_r1));
        let ends = RECORD.replace("resistor_dummies = 4", "resistor_dummies = 2");
        assert!(refusal(&ends).starts_with("bgr_core.resistor_dummies"), "{}", refusal(&ends));
        let even = RECORD.replace("r0_units         = 6", "r0_units         = 2");
        let record = Record::parse("x", &even).expect("record");
        assert!(devices(&record.bgr_core).is_ok());
    }

    #[test]
    fn both_groups_share_the_array_centre() {
        for units in [1, 4, 16, 24, 32] {
            let list = devices(&core_with_units(units)).expect("devices");
            let plan = ArrayPlan::new(units).expect("plan");
            let (rows, columns) = plan.side();
            let (sums, straps) = array_sums(&list);
            assert_eq!(sums["A"].2, units, "N = {units}");
            assert_eq!(sums["q2_base"].2, Q2_GROUPS * units, "N = {units}");
            assert_eq!(sums["VSS"].2, plan.dummies(), "N = {units}");
            for net in ["A", "q2_base"] {
                let (row_sum, column_sum, count) = sums[net];
                assert_eq!(2 * row_sum, (rows - 1) * count, "N = {units}, {net} rows");
                assert_eq!(2 * column_sum, (columns - 1) * count, "N = {units}, {net} columns");
            }
            for group in 0..=Q2_GROUPS {
                assert_eq!(straps[&Some(group)], units, "N = {units}, strap {group}");
            }
        }
    }

    #[test]
    fn active_block_at_24_units_is_12_by_18() {
        let plan = ArrayPlan::new(24).expect("plan");
        assert_eq!((plan.columns, plan.rows), (12, 18));
        assert_eq!(plan.side(), (20, 14));
        assert_eq!(plan.dummies(), 64);
    }

    #[test]
    fn unit_counts_outside_1_to_32_fail() {
        assert!(ArrayPlan::new(0).is_err());
        assert!(ArrayPlan::new(33).is_err());
        assert!(ArrayPlan::new(1).is_ok() && ArrayPlan::new(32).is_ok());
    }

    #[test]
    fn resistor_strings_run_end_to_end() {
        let devices = list().devices;
        let mut degree: BTreeMap<String, u32> = BTreeMap::new();
        for device in devices.iter().filter(|device| matches!(device.kind, Kind::Rppd { .. })) {
            for terminal in ["1", "2"] {
                *degree.entry(device.net(terminal).unwrap_or("").to_string()).or_insert(0) += 1;
            }
        }
        for (net, count) in &degree {
            if net.starts_with("r") {
                assert_eq!(*count, 2, "inner node {net} joins two units");
            }
        }
        assert_eq!(degree["A"], 1);
        assert_eq!(degree["q2_base"], 1);
        assert_eq!(degree["B"], 2);
        assert_eq!(degree["VSS"], 2 + 2 * 4);
    }

    #[test]
    fn resistor_rows_balance_both_r1_strings() {
        let devices = list().devices;
        let mut count: BTreeMap<(String, u32), u32> = BTreeMap::new();
        let mut r0_columns = Vec::new();
        for device in &devices {
            if let Slot::Resistor { row, column } = device.slot {
                let string = device.name.trim_end_matches(|c: char| c.is_ascii_digit()).to_string();
                *count.entry((string.clone(), row)).or_insert(0) += 1;
                if string == "xr0_" {
                    r0_columns.push(column);
                }
            }
        }
        assert_eq!(count[&("xr1a_".to_string(), 0)] + count[&("xr1a_".to_string(), 1)], 50);
        assert_eq!(count[&("xr1a_".to_string(), 0)], count[&("xr1b_".to_string(), 1)]);
        assert_eq!(count[&("xr1a_".to_string(), 1)], count[&("xr1b_".to_string(), 0)]);
        assert_eq!(count[&("xr0_".to_string(), 0)], count[&("xr0_".to_string(), 1)]);
        let middle = 53 / 2 + 1;
        assert!(r0_columns.iter().all(|column| column.abs_diff(middle) <= 1), "{r0_columns:?}");
    }

    #[test]
    fn row_pattern_alternates_around_r0() {
        assert_eq!(row_pattern((0, 3), (1, 2), 2), vec![0, 1, 2, 2, 0, 1, 0]);
        assert_eq!(row_pattern((1, 3), (0, 2), 2), vec![1, 0, 2, 2, 1, 0, 1]);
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
        let cells = read_terminals(Path::new(TERMINALS)).expect("terminals");
        for units in [1, 2, 3, 4, 7, 16, 24, 29, 32] {
            let list = devices(&core_with_units(units)).expect("devices");
            let cell = draw(&list, &cells).unwrap_or_else(|error| panic!("N = {units}: {error}"));
            assert_eq!(cell.instances.len(), list.devices.len(), "N = {units}");
        }
    }

    #[test]
    fn a_row_of_two_nets_fails() {
        let mut list = list();
        let cells = read_terminals(Path::new(TERMINALS)).expect("terminals");
        let unit = list.devices.iter_mut().find(|device| device.name == "xq2_1").expect("xq2_1");
        unit.terminals = vec![
            ("C".to_string(),  "A".to_string()),
            ("B".to_string(),  "A".to_string()),
            ("E".to_string(),  "VSS".to_string()),
            ("BN".to_string(), "VSS".to_string()),
        ];
        let error = draw(&list, &cells).expect_err("a strap of two nets must fail");
        assert!(error.contains("joins"), "{error}");
    }

    #[test]
    fn missing_terminal_fails() {
        let mut cells = read_terminals(Path::new(TERMINALS)).expect("terminals");
        for cell in cells.values_mut() {
            cell.terminals.retain(|terminal| terminal.name != "E");
        }
        assert!(draw(&list(), &cells).is_err());
    }
}
