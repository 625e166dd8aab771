// ----------------------------------------------------------------------------
// layout/bgr_core.rs    Placement and routing of the bandgap core
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::devices::{DeviceList, Kind, Slot, ARRAY_SIDE};
use crate::layout::geometry::{Cell, Rect};
use crate::layout::pcell::DeviceCell;
use crate::layout::rules::*;
use crate::layout::guard_ring;

// ============================================================================
// Floor plan
// ============================================================================

const ARRAY_PITCH_X:   i64 = 7_500;
const ARRAY_PITCH_Y:   i64 = 8_000;
const RESISTOR_PITCH:  i64 = 1_400;
const TRACK_OFFSET:    i64 = 600;    // pin edge to the first track centre
const BLOCK_GAP:       i64 = 1_500;  // array top to the lowest resistor track
const STRAP_WIDTH:     i64 = 300;    // collector to base strap, clear of the wide-Metal1 rule
const PAD_HEIGHT:      i64 = MN_A;   // collector pads sit between the emitter bar and the cell edge

fn array_origin(row: u32, column: u32) -> (i64, i64) {
    (column as i64 * ARRAY_PITCH_X, -(row as i64) * ARRAY_PITCH_Y)
}

fn single_variant<'a>(list: &DeviceList, cells: &'a BTreeMap<String, DeviceCell>, pick: fn(&Kind) -> bool) -> Result<&'a DeviceCell, String> {
    let mut variants: Vec<String> = list.devices.iter().filter(|device| pick(&device.kind)).map(|device| device.kind.variant()).collect();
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
    taps:  Vec<(i64, i64)>,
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
// Cell
// ============================================================================

pub fn build(list: &DeviceList, cells: &BTreeMap<String, DeviceCell>) -> Result<Cell, String> {
    let mut cell = Cell::new(&list.cell);
    let npn = single_variant(list, cells, |kind| matches!(kind, Kind::Npn { .. }))?;
    let unit = single_variant(list, cells, |kind| matches!(kind, Kind::Rppd { .. }))?;
    let collector = npn.terminal("C")?.rect;
    let base      = npn.terminal("B")?.rect;
    let emitter   = npn.terminal("E")?.rect;
    let lower_pin = unit.terminal("1")?.rect;
    let upper_pin = unit.terminal("2")?.rect;

    // npn13G2 array
    let mut net_at: BTreeMap<(u32, u32), String> = BTreeMap::new();
    let mut open_emitters: Vec<(u32, i64, i64)> = Vec::new();
    for device in &list.devices {
        if let Slot::Array { row, column } = device.slot {
            let (x, y) = array_origin(row, column);
            cell.place(&device.kind.variant(), x, y);
            let node = device.net("C").ok_or_else(|| format!("{} has no collector net", device.name))?;
            if device.net("B") != Some(node) {
                return Err(format!("{} is not diode connected", device.name));
            }
            net_at.insert((row, column), node.to_string());
            if device.net("E") != Some("VSS") {
                open_emitters.push((row, x + npn.bbox.x0, x + npn.bbox.x1));
            }

            // Collector to base straps
            let strap_y0 = base.y0;
            let strap_y1 = collector.y1;
            for (x0, x1) in [(collector.x0, collector.x0 + STRAP_WIDTH), (collector.x1 - STRAP_WIDTH, collector.x1)] {
                cell.wire(Metal::Metal1, Rect::new(x + x0, y + strap_y0, x + x1, y + strap_y1));
                if node == "VSS" {
                    let (centre_x, _) = Rect::new(x0, 0, x1, 0).centre();
                    let centre_y = (emitter.y0 + emitter.y1) / 2 / 5 * 5;
                    cell.add(VIA1, Rect::centred(x + centre_x, y + centre_y, VN_A, VN_A));
                }
            }

            // Collector up to Metal3
            if node != "VSS" {
                let pad_y = (collector.y0 + collector.y1) / 2;
                cell.add(VIA1, Rect::centred(x, y + pad_y, VN_A, VN_A));
                cell.wire(Metal::Metal2, Rect::centred(x, y + pad_y, PAD_LENGTH, PAD_HEIGHT));
                cell.add(VIA2, Rect::centred(x, y + pad_y, VN_A, VN_A));
                cell.wire(Metal::Metal3, Rect::centred(x, y + pad_y, PAD_LENGTH, PAD_HEIGHT));
            }
        }
    }
    let pad_y = (collector.y0 + collector.y1) / 2;
    let last = ARRAY_SIDE - 1;

    // Metal3 runs along rows
    for row in 0..ARRAY_SIDE {
        let mut column = 0;
        while column < ARRAY_SIDE {
            let net = net_at[&(row, column)].clone();
            let mut end = column;
            while end < last && net_at[&(row, end + 1)] == net {
                end += 1;
            }
            if net != "VSS" && end > column {
                let (xa, y) = array_origin(row, column);
                let (xb, _) = array_origin(row, end);
                cell.wire(Metal::Metal3, Rect::new(xa - PAD_LENGTH / 2, y + pad_y - PAD_HEIGHT / 2, xb + PAD_LENGTH / 2, y + pad_y + PAD_HEIGHT / 2));
            }
            column = end + 1;
        }
    }

    // Metal4 columns: outer ones join the eight units, the centre one leaves with Q1
    let centre = ARRAY_SIDE / 2;
    let mut exits: Vec<(String, i64, i64)> = Vec::new();
    for column in [centre - 1, centre, centre + 1] {
        let rows: Vec<u32> = if column == centre { vec![centre] } else { (centre - 1..=centre + 1).collect() };
        let net = net_at[&(rows[0], column)].clone();
        for row in &rows {
            if net_at[&(*row, column)] != net {
                return Err(format!("array column {column} mixes nets"));
            }
            let (x, y) = array_origin(*row, column);
            cell.add(VIA3, Rect::centred(x, y + pad_y, VN_A, VN_A));
        }
        let (x, low) = array_origin(*rows.last().unwrap_or(&centre), column);
        if column != centre + 1 {
            exits.push((net.clone(), x, low + pad_y));
        } else {
            let (_, high) = array_origin(rows[0], column);
            cell.vertical(Metal::Metal4, x, low + pad_y, high + pad_y);
        }
    }

    // Emitter bars, one per row
    let (array_x0, _) = array_origin(0, 0);
    let (array_x1, _) = array_origin(0, last);
    let array_left  = array_x0 + npn.bbox.x0;
    let array_right = array_x1 + npn.bbox.x1;
    let array_top   = npn.bbox.y1;
    let array_bottom = array_origin(last, 0).1 + npn.bbox.y0;
    let mut bars = Vec::new();
    for row in 0..ARRAY_SIDE {
        let (_, y) = array_origin(row, 0);
        let mut gaps: Vec<(i64, i64)> = open_emitters.iter().filter(|open| open.0 == row).map(|open| (open.1, open.2)).collect();
        gaps.sort();
        bars.push((y + emitter.y0, y + emitter.y1, gaps));
    }

    // Resistor row
    let resistors: Vec<_> = list.devices.iter().filter_map(|device| match device.slot {
        Slot::Resistor { position } => Some((position, device)),
        _                           => None,
    }).collect();
    let count = resistors.len() as i64;
    let pin_centre_x = (lower_pin.x0 + lower_pin.x1) / 2;
    let array_centre = (array_left + array_right) / 2;
    let row_x0 = array_centre - (count - 1) * RESISTOR_PITCH / 2 - pin_centre_x;

    let mut lower: Vec<Segment> = Vec::new();
    let mut upper: Vec<Segment> = Vec::new();
    let mut taps: BTreeMap<(bool, String), Vec<i64>> = BTreeMap::new();
    for (position, device) in &resistors {
        let x = row_x0 + *position as i64 * RESISTOR_PITCH + pin_centre_x;
        for (terminal, is_upper) in [("1", false), ("2", true)] {
            let net = device.net(terminal).ok_or_else(|| format!("{} terminal {terminal} open", device.name))?;
            taps.entry((is_upper, net.to_string())).or_default().push(x);
        }
    }
    for (net, x, _) in &exits {
        taps.entry((false, net.clone())).or_default().push(*x);
    }
    let span = (row_x0 - RING_CLEAR, row_x0 + (count - 1) * RESISTOR_PITCH + unit.bbox.x1 + RING_CLEAR);
    for ((is_upper, net), points) in taps {
        let (mut x0, mut x1) = (*points.iter().min().unwrap_or(&0), *points.iter().max().unwrap_or(&0));
        if net == "VSS" {
            x0 = x0.min(span.0).min(array_left);
            x1 = x1.max(span.1).max(array_right);
        }
        let segment = Segment { net, x0, x1, taps: points.iter().map(|x| (*x, 0)).collect(), track: 0 };
        if is_upper { upper.push(segment) } else { lower.push(segment) }
    }
    let lower_tracks = assign_tracks(&mut lower) as i64;
    assign_tracks(&mut upper);

    let lowest_track = array_top + BLOCK_GAP;
    let row_y = lowest_track + (lower_tracks - 1) * TRACK_PITCH + TRACK_OFFSET - lower_pin.y0;
    for (position, device) in &resistors {
        cell.place(&device.kind.variant(), row_x0 + *position as i64 * RESISTOR_PITCH, row_y);
    }
    let lower_track_y = |track: usize| row_y + lower_pin.y0 - TRACK_OFFSET - track as i64 * TRACK_PITCH;
    let upper_track_y = |track: usize| row_y + upper_pin.y1 + TRACK_OFFSET + track as i64 * TRACK_PITCH;

    let mut vss_tracks = Vec::new();
    let mut port_b = None;
    let mut port_a = None;
    let mut probes = Vec::new();
    for (segments, is_upper) in [(&lower, false), (&upper, true)] {
        for segment in segments.iter() {
            let y = if is_upper { upper_track_y(segment.track) } else { lower_track_y(segment.track) };
            cell.horizontal(Metal::Metal2, segment.x0, segment.x1, y);
            if segment.net == "VSS" {
                vss_tracks.push(y);
            }
            if segment.net == "B" && !is_upper {
                port_b = Some(Rect::new(segment.x0, y - WIRE / 2, segment.x1, y + WIRE / 2));
            }
            for (x, _) in &segment.taps {
                if let Some((_, exit_x, exit_y)) = exits.iter().find(|(net, exit_x, _)| *net == segment.net && exit_x == x && !is_upper) {
                    cell.vertical(Metal::Metal4, *exit_x, *exit_y, y);
                    cell.via_stack(*exit_x, y, Metal::Metal2, Metal::Metal4);
                    let exit = Rect::new(exit_x - WIRE / 2, array_top, exit_x + WIRE / 2, y);
                    match segment.net.as_str() {
                        "A" => port_a = Some(exit),
                        _   => probes.push((segment.net.clone(), exit)),
                    }
                    continue;
                }
                let pin_y = if is_upper { row_y + (upper_pin.y0 + upper_pin.y1) / 2 } else { row_y + (lower_pin.y0 + lower_pin.y1) / 2 };
                cell.vertical(Metal::Metal1, *x, pin_y, y);
                cell.add(VIA1, Rect::centred(*x, y, VN_A, VN_A));
            }
        }
    }

    // Guard ring around both blocks
    let mut inside = Rect::new(array_left, array_bottom, array_right, array_top);
    inside = inside.union(&Rect::new(row_x0 + unit.bbox.x0, lower_track_y(lower_tracks as usize - 1) - WIRE,
                                     row_x0 + (count - 1) * RESISTOR_PITCH + unit.bbox.x1, upper_track_y(upper.iter().map(|s| s.track).max().unwrap_or(0)) + WIRE));
    let ring = guard_ring::draw(&mut cell, inside.grown(RING_CLEAR));

    // Emitter bars and supply tracks onto the ring
    // A unit whose emitter is not on VSS is left out of its row's bar.
    for (y0, y1, gaps) in bars {
        let mut start = ring.inner.x0 - RING_WIDTH;
        for (gap_x0, gap_x1) in gaps {
            cell.wire(Metal::Metal2, Rect::new(start, y0, gap_x0, y1));
            start = gap_x1;
        }
        cell.wire(Metal::Metal2, Rect::new(start, y0, ring.inner.x1 + RING_WIDTH, y1));
        for x in [ring.inner.x0 - RING_WIDTH / 2, ring.inner.x1 + RING_WIDTH / 2] {
            let mut y = y0 + VN_C1 + VN_A / 2;
            while y + VN_A / 2 + VN_C1 <= y1 {
                cell.add(VIA1, Rect::centred(x, y, VN_A, VN_A));
                y += VN_A + VN_B;
            }
        }
    }
    for y in vss_tracks {
        cell.horizontal(Metal::Metal2, ring.inner.x0 - RING_WIDTH / 2, ring.inner.x1 + RING_WIDTH / 2, y);
        for x in [ring.inner.x0 - RING_WIDTH / 2, ring.inner.x1 + RING_WIDTH / 2] {
            cell.add(VIA1, Rect::centred(x, y, VN_A, VN_A));
        }
    }

    // Port labels
    let port_a = port_a.ok_or("net A has no exit from the array")?;
    let port_b = port_b.ok_or("net B has no track")?;
    cell.label(Metal::Metal4, "A", port_a);
    cell.label(Metal::Metal2, "B", port_b);
    cell.label(Metal::Metal1, "VSS", ring.label);
    for (net, rect) in probes {
        cell.label(Metal::Metal4, &net, rect);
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
    use crate::devices::bgr_core;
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
        assert_eq!(cell.instances.len(), 25 + 64);
        for instance in &cell.instances {
            assert!(instance.x > boundary.x0 && instance.x < boundary.x1 && instance.y > boundary.y0 && instance.y < boundary.y1);
        }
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
