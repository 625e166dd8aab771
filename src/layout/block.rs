// ----------------------------------------------------------------------------
// layout/block.rs    Rows above a subcell, routed and ringed
// ----------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};

use crate::devices::{Device, DeviceList, Kind};
use crate::layout::channels::{assign_columns, assign_tracks, check_stubs, Access, Segment, Side, Trunk};
use crate::layout::geometry::{Cell, Label, Rect};
use crate::layout::guard_ring;
use crate::layout::pcell::DeviceCell;
use crate::layout::rows::{self, Placement, Row};
use crate::layout::rules::*;

const TRANSFER_RISE: i64 = 1500;  // subcell top to the level where its pins join their trunks
const PORT_LENGTH:   i64 = 2000;  // labelled top end of a port's trunk
const CLEARANCE:     i64 = 300;   // a via stack's pads from the subcell's own metal, over MN_E

// ============================================================================
// Subcell pins
// ============================================================================

/// A subcell pin brought up to Metal5 and along it to the transfer level.
struct Transfer {
    net:   String,
    metal: Metal,
    x:     i64,
    y:     i64,
}

fn distance(a: &Rect, b: &Rect) -> f64 {
    let (dx, dy) = a.gaps(b);
    ((dx * dx + dy * dy) as f64).sqrt()
}

/// The point of a pin nearest its centre where a via stack up to Metal5 clears the subcell's shapes.
fn stack_point(core: &Cell, label: &Label) -> Result<(i64, i64), String> {
    let pin = label.rect;
    let along_x = pin.width() >= pin.height();
    let (centre_x, centre_y) = pin.centre();
    let (low, high) = if along_x { (pin.x0, pin.x1) } else { (pin.y0, pin.y1) };
    let margin = VN_C1 + VN_A / 2;
    let step = 20 * GRID;
    let centre = if along_x { centre_x } else { centre_y } / GRID * GRID;
    let mut candidates: Vec<i64> = Vec::new();
    let mut offset = 0;
    while centre - offset >= low + margin || centre + offset <= high - margin {
        for position in [centre - offset, centre + offset] {
            if position >= low + margin && position <= high - margin && !candidates.contains(&position) {
                candidates.push(position);
            }
        }
        offset += step;
    }
    let across = if along_x { centre_y } else { centre_x } / GRID * GRID;
    let metals: Vec<Metal> = Metal::ALL.iter().copied().filter(|metal| *metal >= label.metal).collect();
    'candidate: for position in candidates {
        let (x, y) = if along_x { (position, across) } else { (across, position) };
        let mut wanted: Vec<(crate::layout::rules::Layer, Rect, i64)> = Vec::new();
        for metal in &metals {
            if let Some(via) = metal.via_up() {
                wanted.push((via, Rect::centred(x, y, VN_A, VN_A), VN_B + CLEARANCE));
            }
            if *metal != label.metal && *metal != Metal::Metal5 {
                let pad = if along_x { Rect::centred(x, y, PAD_LENGTH, WIRE) } else { Rect::centred(x, y, WIRE, PAD_LENGTH) };
                wanted.push((metal.drawing(), pad, MN_E + CLEARANCE));
            }
        }
        let top = core.boundary.map_or(y, |boundary| boundary.y1);
        wanted.push((Metal::Metal5.drawing(), Rect::new(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, top), MN_E + CLEARANCE));
        for (layer, rect, clearance) in &wanted {
            if core.shapes.iter().any(|(other, shape)| other == layer && distance(shape, rect) < *clearance as f64) {
                continue 'candidate;
            }
        }
        return Ok((x, y));
    }
    Err(format!("{}: no place on pin {} clears a via stack to Metal5", core.name, label.text))
}

fn draw_transfer(cell: &mut Cell, transfer: &Transfer, level_y: i64) {
    let metals: Vec<Metal> = Metal::ALL.iter().copied().filter(|metal| *metal >= transfer.metal).collect();
    for metal in &metals {
        if let Some(via) = metal.via_up() {
            cell.add(via, Rect::centred(transfer.x, transfer.y, VN_A, VN_A));
        }
        if *metal != transfer.metal && *metal != Metal::Metal5 {
            cell.wire(*metal, Rect::centred(transfer.x, transfer.y, PAD_LENGTH, WIRE));
        }
    }
    cell.vertical(Metal::Metal5, transfer.x, transfer.y, level_y);
    cell.add(VIA4, Rect::centred(transfer.x, level_y, VN_A, VN_A));
    cell.wire(Metal::Metal4, Rect::centred(transfer.x, level_y, WIRE, PAD_LENGTH));
    cell.add(VIA3, Rect::centred(transfer.x, level_y, VN_A, VN_A));
}

// ============================================================================
// Levels
// ============================================================================

/// Level 0 is the transfer level above the subcell, then the two channels of each row, then the port level.
fn level(row: usize, side: Side) -> usize {
    1 + 2 * row + if side == Side::Top { 1 } else { 0 }
}

/// Track centres of one level, by track number.
struct Channel {
    base: i64,
    step: i64,
}

impl Channel {
    fn y(&self, track: usize) -> i64 {
        self.base + self.step * track as i64
    }
}

// ============================================================================
// Block
// ============================================================================

/// Draws the cell: its subcell at the bottom, the rows of every other device above, each
/// terminal on a track of the channel beside its row, nets joined between channels by Metal3
/// trunks, the ground on the guard ring around the whole, and each port labelled at the top
/// of its trunk.
pub fn draw(list: &DeviceList, placement: &Placement, cells: &BTreeMap<String, DeviceCell>, subcells: &BTreeMap<String, Cell>) -> Result<Cell, String> {
    let ground = placement.ground;
    let mut cell = Cell::new(&list.cell);

    // Subcell at the origin
    let instances: Vec<&Device> = list.devices.iter().filter(|device| matches!(device.kind, Kind::Cell { .. })).collect();
    if instances.len() > 1 {
        return Err(format!("{} places one subcell, not {}", list.cell, instances.len()));
    }
    let core = match instances.first() {
        Some(device) => {
            let Kind::Cell { name, .. } = &device.kind else { unreachable!() };
            let drawn = subcells.get(name).ok_or_else(|| format!("{}: no drawn cell {name}", device.name))?;
            let boundary = drawn.boundary.ok_or_else(|| format!("{name} has no boundary"))?;
            Some((*device, name.clone(), drawn, boundary))
        }
        None => None,
    };
    let core_width = core.as_ref().map_or(0, |(_, _, _, boundary)| boundary.x1);
    let rows = rows::plan(list, placement, cells, core_width)?;

    // Horizontal extent and the ring's sides
    let mut span = core.as_ref().map(|(_, _, _, boundary)| *boundary);
    for row in &rows {
        span = Some(span.map_or(row.extent, |known| known.union(&row.extent)));
    }
    let span = span.ok_or_else(|| format!("{} has nothing to draw", list.cell))?;
    let ring_x0 = span.x0 - RING_CLEAR;
    let ring_x1 = span.x1 + RING_CLEAR;
    let (ring_left, ring_right) = (ring_x0 - RING_WIDTH / 2, ring_x1 + RING_WIDTH / 2);

    // Subcell pins: ground straps, others up to the transfer level
    let mut transfers: Vec<Transfer> = Vec::new();
    let mut straps: Vec<Rect> = Vec::new();
    if let Some((device, _, drawn, boundary)) = &core {
        for (port, net) in &device.terminals {
            let label = drawn.labels.iter().find(|label| &label.text == port)
                .ok_or_else(|| format!("{}: pin {port} has no label", drawn.name))?;
            if net == ground {
                if label.metal != Metal::Metal1 || label.rect.y0 - boundary.y0 > RING_WIDTH {
                    return Err(format!("{}: the ground pin {port} must be on Metal1 at the bottom edge", drawn.name));
                }
                straps.push(label.rect);
            } else if label.metal == Metal::Metal1 {
                return Err(format!("{}: pin {port} on Metal1 is out of reach", drawn.name));
            } else {
                if transfers.iter().any(|transfer| &transfer.net == net) {
                    return Err(format!("{}: two pins on {net}", drawn.name));
                }
                let (x, y) = stack_point(drawn, label)?;
                transfers.push(Transfer { net: net.clone(), metal: label.metal, x, y });
            }
        }
    }

    // Places of each net
    let port_level = 1 + 2 * rows.len();
    let mut places: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    let mut preferred: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    for (index, row) in rows.iter().enumerate() {
        for access in &row.access {
            places.entry(access.net.clone()).or_default().insert(level(index, access.side));
            preferred.entry(access.net.clone()).or_default().push(access.x);
        }
    }
    for transfer in &transfers {
        places.entry(transfer.net.clone()).or_default().insert(0);
    }
    for port in list.ports.iter().filter(|port| *port != ground) {
        let reached = places.get(port).is_some_and(|levels| !levels.is_empty());
        if !reached {
            return Err(format!("{}: port {port} reaches no device", list.cell));
        }
        places.entry(port.clone()).or_default().insert(port_level);
    }

    // Trunks
    let mut trunks: Vec<Trunk> = Vec::new();
    for (net, levels) in &places {
        if net == ground || levels.len() < 2 {
            continue;
        }
        let transfer = transfers.iter().find(|transfer| &transfer.net == net);
        let xs = preferred.get(net).cloned().unwrap_or_default();
        let mean = if xs.is_empty() { 0 } else { xs.iter().sum::<i64>() / xs.len() as i64 };
        trunks.push(Trunk {
            net:       net.clone(),
            low:       *levels.first().unwrap_or(&0),
            high:      *levels.last().unwrap_or(&0),
            preferred: mean,
            pinned:    transfer.is_some(),
            x:         transfer.map_or(0, |transfer| transfer.x),
        });
    }
    assign_columns(&mut trunks, span.x0 + WIRE, span.x1 - WIRE)?;
    let trunk_x: BTreeMap<&str, i64> = trunks.iter().map(|trunk| (trunk.net.as_str(), trunk.x)).collect();

    // Segments and tracks of each channel
    let mut segments: BTreeMap<usize, Vec<Segment>> = BTreeMap::new();
    for (index, row) in rows.iter().enumerate() {
        for side in [Side::Bottom, Side::Top] {
            let stubs: Vec<Access> = row.access.iter().filter(|access| access.side == side).cloned().collect();
            check_stubs(&stubs).map_err(|error| format!("row {index}: {error}"))?;
            let mut points: BTreeMap<&str, Vec<i64>> = BTreeMap::new();
            for stub in &stubs {
                points.entry(stub.net.as_str()).or_default().push(stub.x);
            }
            let mut channel = Vec::new();
            for (net, mut xs) in points {
                if net == ground {
                    xs.extend([ring_left, ring_right]);
                } else if let Some(x) = trunk_x.get(net) {
                    xs.push(*x);
                }
                channel.push(Segment::over(net, &xs));
            }
            assign_tracks(&mut channel);
            segments.insert(level(index, side), channel);
        }
    }
    let tracks_of = |level: usize| segments[&level].iter().map(|segment| segment.track + 1).max().unwrap_or(0);

    // Rows stacked above the subcell
    let transfer_y = core.as_ref().map_or(0, |(_, _, _, boundary)| boundary.y1 + TRANSFER_RISE);
    let mut floor = match &core {
        Some(_) => transfer_y + PAD_LENGTH / 2 + BLOCK_GAP,
        None    => 0,
    };
    let mut channels: BTreeMap<usize, Channel> = BTreeMap::new();
    let mut placed: Vec<Row> = Vec::new();
    for (index, row) in rows.iter().enumerate() {
        let lowest = row.access.iter().filter(|access| access.side == Side::Bottom).map(|access| access.y).min().unwrap_or(row.extent.y0);
        let highest = row.access.iter().filter(|access| access.side == Side::Top).map(|access| access.y).max().unwrap_or(row.extent.y1);
        let (below, above) = (tracks_of(level(index, Side::Bottom)), tracks_of(level(index, Side::Top)));
        let bottom = Channel { base: lowest - TRACK_OFFSET, step: -TRACK_PITCH };
        let top = Channel { base: highest + TRACK_OFFSET, step: TRACK_PITCH };
        let lower = row.extent.y0.min(if below > 0 { bottom.y(below - 1) - WIRE / 2 } else { row.extent.y0 });
        let upper = row.extent.y1.max(if above > 0 { top.y(above - 1) + WIRE / 2 } else { row.extent.y1 });
        let baseline = floor - lower;
        channels.insert(level(index, Side::Bottom), Channel { base: bottom.base + baseline, ..bottom });
        channels.insert(level(index, Side::Top), Channel { base: top.base + baseline, ..top });
        placed.push(row.shifted(0, baseline));
        floor = upper + baseline + BLOCK_GAP;
    }
    let port_y = floor + PORT_LENGTH;

    // Devices and row shapes
    if let Some((_, name, _, _)) = &core {
        cell.place(name, 0, 0);
    }
    for row in &placed {
        for unit in &row.units {
            if let Some(name) = &unit.unit.cell {
                if unit.unit.mirrored {
                    cell.place_mirrored(name, unit.x, unit.y);
                } else {
                    cell.place(name, unit.x, unit.y);
                }
            }
        }
        for (layer, rect) in &row.shapes {
            cell.add(*layer, *rect);
        }
    }

    // Stubs, tracks and trunk vias
    let mut trunk_ends: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    for (index, row) in placed.iter().enumerate() {
        for side in [Side::Bottom, Side::Top] {
            let channel = &channels[&level(index, side)];
            let channel_segments = &segments[&level(index, side)];
            for segment in channel_segments {
                let y = channel.y(segment.track);
                cell.horizontal(Metal::Metal2, segment.x0, segment.x1, y);
                if segment.net == ground {
                    for x in [ring_left, ring_right] {
                        cell.add(VIA1, Rect::centred(x, y, VN_A, VN_A));
                    }
                } else if let Some(x) = trunk_x.get(segment.net.as_str()) {
                    cell.add(VIA2, Rect::centred(*x, y, VN_A, VN_A));
                    trunk_ends.entry(segment.net.clone()).or_default().push(y);
                }
            }
            for stub in row.access.iter().filter(|access| access.side == side) {
                let segment = channel_segments.iter().find(|segment| segment.net == stub.net).ok_or("a stub lost its segment")?;
                let y = channel.y(segment.track);
                cell.vertical(Metal::Metal1, stub.x, stub.y, y);
                cell.add(VIA1, Rect::centred(stub.x, y, VN_A, VN_A));
            }
        }
    }

    // Trunks, transfers and port ends
    for trunk in &trunks {
        let mut ends = trunk_ends.get(&trunk.net).cloned().unwrap_or_default();
        if let Some(transfer) = transfers.iter().find(|transfer| transfer.net == trunk.net) {
            draw_transfer(&mut cell, transfer, transfer_y);
            ends.push(transfer_y);
        }
        if trunk.high == port_level {
            ends.push(port_y);
            cell.label(Metal::Metal3, &trunk.net, Rect::new(trunk.x - WIRE / 2, port_y - PORT_LENGTH, trunk.x + WIRE / 2, port_y + WIRE / 2));
        }
        let (low, high) = (ends.iter().copied().min().unwrap_or(0), ends.iter().copied().max().unwrap_or(0));
        cell.vertical(Metal::Metal3, trunk.x, low, high);
    }

    // Guard ring, ground rails and straps
    let bottom = core.as_ref().map_or(0, |(_, _, _, boundary)| boundary.y0.min(0));
    let ring = guard_ring::draw(&mut cell, Rect::new(ring_x0, bottom - RING_CLEAR, ring_x1, port_y + WIRE / 2 + RING_CLEAR));
    for row in &placed {
        for rail in &row.rails {
            if rail.net != ground {
                return Err(format!("a rail on {} has no way to the ring", rail.net));
            }
            cell.wire(Metal::Metal2, Rect::new(ring_left - WIRE / 2, rail.y0, ring_right + WIRE / 2, rail.y1));
            for x in [ring_left, ring_right] {
                let mut y = rail.y0 + VN_C1 + VN_A / 2;
                while y + VN_A / 2 + VN_C1 <= rail.y1 {
                    cell.add(VIA1, Rect::centred(x, y, VN_A, VN_A));
                    y += VN_A + VN_B;
                }
            }
        }
    }
    for strap in &straps {
        cell.wire(Metal::Metal1, Rect::new(strap.x0, ring.inner.y0 - RING_WIDTH / 2, strap.x1, strap.y1));
    }

    // Port labels
    if list.ports.iter().any(|port| port == ground) {
        cell.label(Metal::Metal1, ground, ring.label);
    }
    for port in &list.ports {
        if !cell.labels.iter().any(|label| &label.text == port) {
            return Err(format!("{}: port {port} has no label", list.cell));
        }
    }
    cell.boundary = Some(ring.outer);
    cell.translate(-ring.outer.x0, -ring.outer.y0);
    Ok(cell)
}
