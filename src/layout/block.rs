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

const PORT_LENGTH:   i64 = 2000;  // labelled top end of a port's trunk
const CLEARANCE:     i64 = 300;   // a via stack's pads from the subcell's own metal, over MN_E

// ============================================================================
// Subcell pins
// ============================================================================

/// A subcell pin and the place of its via stack up to Metal5.
struct Transfer {
    net:     String,
    metal:   Metal,
    x:       i64,
    y:       i64,
    along_x: bool,
}

fn distance(a: &Rect, b: &Rect) -> f64 {
    let (dx, dy) = a.gaps(b);
    ((dx * dx + dy * dy) as f64).sqrt()
}

/// Vias from `metal` up to Metal5 at (x, y), with pads along the pin between them, and the
/// clearance each keeps from the subcell's shapes on its layer.
fn stack_shapes(metal: Metal, x: i64, y: i64, along_x: bool) -> Vec<(Layer, Rect, i64)> {
    let mut shapes = Vec::new();
    for upper in Metal::ALL.iter().copied().filter(|upper| *upper >= metal) {
        if let Some(via) = upper.via_up() {
            shapes.push((via, Rect::centred(x, y, VN_A, VN_A), VN_B + CLEARANCE));
        }
        if upper != metal && upper != Metal::Metal5 {
            let pad = if along_x { Rect::centred(x, y, PAD_LENGTH, WIRE) } else { Rect::centred(x, y, WIRE, PAD_LENGTH) };
            shapes.push((upper.drawing(), pad, MN_E + CLEARANCE));
        }
    }
    shapes
}

/// The point of a pin nearest its centre where a via stack up to Metal5 clears the subcell's shapes.
fn stack_point(core: &Cell, label: &Label) -> Result<(i64, i64, bool), String> {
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
    'candidate: for position in candidates {
        let (x, y) = if along_x { (position, across) } else { (across, position) };
        let mut wanted = stack_shapes(label.metal, x, y, along_x);
        let top = core.boundary.map_or(y, |boundary| boundary.y1);
        wanted.push((Metal::Metal5.drawing(), Rect::new(x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, top), MN_E + CLEARANCE));
        for (layer, rect, clearance) in &wanted {
            if core.shapes.iter().any(|(other, shape)| other == layer && distance(shape, rect) < *clearance as f64) {
                continue 'candidate;
            }
        }
        return Ok((x, y, along_x));
    }
    Err(format!("{}: no place on pin {} clears a via stack to Metal5", core.name, label.text))
}

/// The via stack on the pin, Metal5 up to `y`, and Metal4 across to the trunk at `trunk_x`.
fn draw_transfer(cell: &mut Cell, transfer: &Transfer, trunk_x: i64, y: i64) {
    for (layer, rect, _) in stack_shapes(transfer.metal, transfer.x, transfer.y, transfer.along_x) {
        cell.add(layer, rect);
    }
    cell.vertical(Metal::Metal5, transfer.x, transfer.y, y);
    cell.add(VIA4, Rect::centred(transfer.x, y, VN_A, VN_A));
    cell.horizontal(Metal::Metal4, transfer.x, trunk_x, y);
    cell.add(VIA3, Rect::centred(trunk_x, y, VN_A, VN_A));
}

// ============================================================================
// Levels
// ============================================================================

/// Level 2r is the bottom channel of row r and 2r + 1 its top channel; the level above the
/// last row carries the port labels and the subcell pins.
fn level(row: usize, side: Side) -> usize {
    2 * row + if side == Side::Top { 1 } else { 0 }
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

/// The subcell, its name and its outline.
type Core<'a> = (&'a Device, String, &'a Cell, Rect);

// ============================================================================
// Block
// ============================================================================

const WIDEST:     i64 = 1_000_000; // widest row the search tries
const WIDTH_STEP: i64 = 20_000;    // row width step of the search

/// Draws the cell at each row width in steps of WIDTH_STEP up to WIDEST and keeps the
/// smallest, the narrower of two equal ones.
pub fn draw(list: &DeviceList, placement: &Placement, cells: &BTreeMap<String, DeviceCell>, subcells: &BTreeMap<String, Cell>) -> Result<Cell, String> {
    let mut best: Option<(i64, Cell)> = None;
    let mut refusal = String::new();
    let mut width = WIDTH_STEP;
    while width <= WIDEST {
        match attempt(list, placement, cells, subcells, width) {
            Ok(cell) => {
                let area = cell.boundary.map_or(i64::MAX, |outline| outline.width() * outline.height());
                if best.as_ref().is_none_or(|(known, _)| area < *known) {
                    best = Some((area, cell));
                }
            }
            Err(error) => refusal = error,
        }
        width += WIDTH_STEP;
    }
    best.map(|(_, cell)| cell).ok_or(refusal)
}

/// Draws the cell with rows of at most `width`: its subcell at the origin, the rows of every
/// other device stacked beside it, each terminal on a track of the channel beside its row,
/// nets joined between channels by Metal3 trunks, the ground on the guard ring around the
/// whole, and each port labelled at the top of its trunk.
pub fn attempt(list: &DeviceList, placement: &Placement, cells: &BTreeMap<String, DeviceCell>, subcells: &BTreeMap<String, Cell>, width: i64) -> Result<Cell, String> {
    let ground = placement.ground;
    let mut cell = Cell::new(&list.cell);

    // Subcell at the origin
    let instances: Vec<&Device> = list.devices.iter().filter(|device| matches!(device.kind, Kind::Cell { .. })).collect();
    if instances.len() > 1 {
        return Err(format!("{} places one subcell, not {}", list.cell, instances.len()));
    }
    let core: Option<Core> = match instances.first() {
        Some(device) => {
            let Kind::Cell { name, .. } = &device.kind else { unreachable!() };
            let drawn = subcells.get(name).ok_or_else(|| format!("{}: no drawn cell {name}", device.name))?;
            let boundary = drawn.boundary.ok_or_else(|| format!("{name} has no boundary"))?;
            Some((*device, name.clone(), drawn, boundary))
        }
        None => None,
    };
    let rows_x0 = core.as_ref().map_or(0, |(_, _, _, boundary)| boundary.x1 + BLOCK_GAP);
    let rows: Vec<Row> = rows::plan(list, placement, cells, width)?.into_iter().map(|row| {
        let dx = rows_x0 - row.extent.x0;
        row.shifted(dx, 0)
    }).collect();

    // Horizontal extent and the ring's sides
    let rows_x1 = rows.iter().map(|row| row.extent.x1).max().unwrap_or(rows_x0);
    let left = core.as_ref().map_or(rows_x0, |(_, _, _, boundary)| boundary.x0);
    let ring_x0 = left - RING_CLEAR;
    let ring_x1 = rows_x1.max(core.as_ref().map_or(rows_x1, |(_, _, _, boundary)| boundary.x1)) + RING_CLEAR;
    let ring_right = ring_x1 + RING_WIDTH / 2;

    // Subcell pins: ground straps, others up to Metal5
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
                let (x, y, along_x) = stack_point(drawn, label)?;
                transfers.push(Transfer { net: net.clone(), metal: label.metal, x, y, along_x });
            }
        }
    }

    // Places of each net
    let top_level = 2 * rows.len();
    let mut places: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    let mut preferred: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    for (index, row) in rows.iter().enumerate() {
        for access in &row.access {
            places.entry(access.net.clone()).or_default().insert(level(index, access.side));
            preferred.entry(access.net.clone()).or_default().push(access.x);
        }
    }
    for port in list.ports.iter().filter(|port| *port != ground) {
        let reached = places.contains_key(port) || transfers.iter().any(|transfer| &transfer.net == port);
        if !reached {
            return Err(format!("{}: port {port} reaches no device", list.cell));
        }
    }
    let lifted: BTreeSet<&str> = list.ports.iter().map(String::as_str).chain(transfers.iter().map(|transfer| transfer.net.as_str())).collect();
    for net in lifted.iter().filter(|net| **net != ground) {
        places.entry(net.to_string()).or_default().insert(top_level);
    }

    // Trunks
    for transfer in &transfers {
        if places.get(&transfer.net).is_some_and(|levels| levels.len() < 2) && !list.ports.contains(&transfer.net) {
            return Err(format!("{}: subcell pin net {} reaches nothing else", list.cell, transfer.net));
        }
    }
    let mut trunks: Vec<Trunk> = Vec::new();
    for (net, levels) in &places {
        let lifted = transfers.iter().any(|transfer| &transfer.net == net);
        if net == ground || (levels.len() < 2 && !lifted) {
            continue;
        }
        let xs = preferred.get(net).cloned().unwrap_or_default();
        let mean = if xs.is_empty() { rows_x0 } else { xs.iter().sum::<i64>() / xs.len() as i64 };
        trunks.push(Trunk {
            net:       net.clone(),
            low:       *levels.first().unwrap_or(&0),
            high:      *levels.last().unwrap_or(&0),
            preferred: mean,
            pinned:    false,
            x:         0,
        });
    }
    assign_columns(&mut trunks, rows_x0 + WIRE, rows_x1 - WIRE)?;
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
                    xs.push(ring_right);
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

    // Rows stacked from the subcell's foot
    let bottom = core.as_ref().map_or(0, |(_, _, _, boundary)| boundary.y0);
    let mut floor = bottom;
    let mut channels: BTreeMap<usize, Channel> = BTreeMap::new();
    let mut placed: Vec<Row> = Vec::new();
    for (index, row) in rows.iter().enumerate() {
        let lowest = row.access.iter().filter(|access| access.side == Side::Bottom).map(|access| access.y).min().unwrap_or(row.extent.y0);
        let highest = row.access.iter().filter(|access| access.side == Side::Top).map(|access| access.y).max().unwrap_or(row.extent.y1);
        let (below, above) = (tracks_of(level(index, Side::Bottom)), tracks_of(level(index, Side::Top)));
        let bottom_channel = Channel { base: lowest - TRACK_OFFSET, step: -TRACK_PITCH };
        let top_channel = Channel { base: highest + TRACK_OFFSET, step: TRACK_PITCH };
        let lower = row.extent.y0.min(if below > 0 { bottom_channel.y(below - 1) - WIRE / 2 } else { row.extent.y0 });
        let upper = row.extent.y1.max(if above > 0 { top_channel.y(above - 1) + WIRE / 2 } else { row.extent.y1 });
        let baseline = floor - lower;
        channels.insert(level(index, Side::Bottom), Channel { base: bottom_channel.base + baseline, ..bottom_channel });
        channels.insert(level(index, Side::Top), Channel { base: top_channel.base + baseline, ..top_channel });
        placed.push(row.shifted(0, baseline));
        floor = upper + baseline + BLOCK_GAP;
    }
    let core_top = core.as_ref().map_or(floor, |(_, _, _, boundary)| boundary.y1 + BLOCK_GAP);
    let port_y = floor.max(core_top) + PORT_LENGTH;
    let transfer_y = |index: usize| port_y + (index as i64 + 1) * TRACK_PITCH;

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
                    cell.add(VIA1, Rect::centred(ring_right, y, VN_A, VN_A));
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

    // Trunks, subcell pins and port ends
    for trunk in &trunks {
        let mut ends = trunk_ends.get(&trunk.net).cloned().unwrap_or_default();
        if let Some((index, transfer)) = transfers.iter().enumerate().find(|(_, transfer)| transfer.net == trunk.net) {
            let y = transfer_y(index);
            draw_transfer(&mut cell, transfer, trunk.x, y);
            ends.push(y);
        }
        if list.ports.contains(&trunk.net) {
            ends.push(port_y);
            cell.label(Metal::Metal3, &trunk.net, Rect::new(trunk.x - WIRE / 2, port_y - PORT_LENGTH, trunk.x + WIRE / 2, port_y + WIRE / 2));
        }
        let (low, high) = (ends.iter().copied().min().unwrap_or(0), ends.iter().copied().max().unwrap_or(0));
        cell.vertical(Metal::Metal3, trunk.x, low, high);
    }
    let top = transfer_y(transfers.len());

    // Guard ring, ground rails and straps
    let ring = guard_ring::draw(&mut cell, Rect::new(ring_x0, bottom.min(0) - RING_CLEAR, ring_x1, top + RING_CLEAR));
    for row in &placed {
        for rail in &row.rails {
            if rail.net != ground {
                return Err(format!("a rail on {} has no way to the ring", rail.net));
            }
            cell.wire(Metal::Metal2, Rect::new(row.extent.x0, rail.y0, ring_right + WIRE / 2, rail.y1));
            let mut y = rail.y0 + VN_C1 + VN_A / 2;
            while y + VN_A / 2 + VN_C1 <= rail.y1 {
                cell.add(VIA1, Rect::centred(ring_right, y, VN_A, VN_A));
                y += VN_A + VN_B;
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
