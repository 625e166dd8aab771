// ----------------------------------------------------------------------------
// layout/rows.rs    Rows of device units, well ties and wells
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::devices::{Device, DeviceList, Kind};
use crate::layout::channels::{Access, Side};
use crate::layout::geometry::Rect;
use crate::layout::pcell::DeviceCell;
use crate::layout::rules::*;

// ============================================================================
// Placement
// ============================================================================

/// The devices of a group, by name in the order given or by a common prefix.
#[derive(Clone, Debug)]
pub enum Members {
    Names(&'static [&'static str]),
    Prefix(&'static str),
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Pattern {
    /// MOS devices interleaved finger by finger about a common centre, a dummy at each end
    Matched,
    /// Resistor units in chain order, a dummy at each end
    String,
}

#[derive(Clone, Debug)]
pub struct Group {
    pub name:    &'static str,
    pub members: Members,
    pub pattern: Pattern,
}

impl Group {
    pub fn matched(name: &'static str, names: &'static [&'static str]) -> Group {
        Group { name, members: Members::Names(names), pattern: Pattern::Matched }
    }

    pub fn string(name: &'static str, prefix: &'static str) -> Group {
        Group { name, members: Members::Prefix(prefix), pattern: Pattern::String }
    }

    /// The group's devices; a prefix takes them in the order of their number.
    pub fn select<'a>(&self, devices: &'a [Device]) -> Result<Vec<&'a Device>, String> {
        let chosen: Vec<&Device> = match &self.members {
            Members::Names(names) => names.iter().map(|name| {
                devices.iter().find(|device| device.name == *name)
                    .ok_or_else(|| format!("group {} names {name}, which the device list lacks", self.name))
            }).collect::<Result<_, _>>()?,
            Members::Prefix(prefix) => {
                let mut found: Vec<(u64, &Device)> = Vec::new();
                for device in devices.iter().filter(|device| device.name.starts_with(prefix)) {
                    let number = device.name[prefix.len()..].parse::<u64>()
                        .map_err(|_| format!("group {}: {} has no number after {prefix}", self.name, device.name))?;
                    found.push((number, device));
                }
                found.sort_by_key(|(number, _)| *number);
                found.into_iter().map(|(_, device)| device).collect()
            }
        };
        if chosen.is_empty() {
            return Err(format!("group {} selects no device", self.name));
        }
        Ok(chosen)
    }
}

/// What the layout of a cell names: its ground and its groups.
#[derive(Clone, Debug)]
pub struct Placement {
    pub ground: &'static str,
    pub groups: Vec<Group>,
}

// ============================================================================
// Interleaving
// ============================================================================

/// An order of units, `counts[i]` of member i, whose members share one centre where the counts allow.
pub fn interleave(counts: &[u32]) -> Vec<usize> {
    let slots: Vec<i64> = (0..counts.iter().sum::<u32>() as i64).collect();
    interleave_at(counts, &slots)
}

/// The same over slots at the given positions, which read the same from either end.
///
/// Pairs go to both halves in turn, reversing the member order each round
/// (ABBA for two members), odd units go to the middle, and swaps of
/// neighbours outside the middle even out what the middle leaves.
pub fn interleave_at(counts: &[u32], slots: &[i64]) -> Vec<usize> {
    let mut pairs: Vec<u32> = counts.iter().map(|count| count / 2).collect();
    let mut half = Vec::new();
    let mut forward = true;
    while pairs.iter().any(|left| *left > 0) {
        let order: Vec<usize> = if forward { (0..counts.len()).collect() } else { (0..counts.len()).rev().collect() };
        for member in order {
            if pairs[member] > 0 {
                pairs[member] -= 1;
                half.push(member);
            }
        }
        forward = !forward;
    }

    // Odd units from the centre out, alternating sides
    let odd: Vec<usize> = (0..counts.len()).filter(|member| counts[*member] % 2 == 1).collect();
    let mut middle: Vec<Option<usize>> = vec![None; odd.len()];
    let centre = odd.len() / 2;
    for (index, member) in odd.iter().enumerate() {
        let step = (index + 1) / 2;
        let slot = if odd.len() % 2 == 1 {
            if index % 2 == 1 { centre - step } else { centre + step }
        } else if index % 2 == 0 {
            centre - 1 - index / 2
        } else {
            centre + index / 2
        };
        middle[slot] = Some(*member);
    }
    let mut order: Vec<usize> = half.clone();
    let middle_start = order.len();
    order.extend(middle.into_iter().flatten());
    let middle_end = order.len();
    order.extend(half.iter().rev());
    if slots.len() != order.len() {
        return order;
    }

    // A neighbour swap moves one member right and the other left by the slots' step
    let twice_centre = slots[0] + slots[slots.len() - 1];
    let mut swapped = vec![false; order.len()];
    loop {
        let offsets: Vec<i64> = (0..counts.len()).map(|member| {
            order.iter().enumerate().filter(|(_, at)| **at == member).map(|(place, _)| 2 * slots[place] - twice_centre).sum()
        }).collect();
        let low = (0..counts.len()).filter(|member| offsets[*member] < 0).min_by_key(|member| offsets[*member]);
        let high = (0..counts.len()).filter(|member| offsets[*member] > 0).max_by_key(|member| offsets[*member]);
        let (Some(low), Some(high)) = (low, high) else { break };
        let need = (-offsets[low]).min(offsets[high]);
        let swaps: Vec<(usize, i64)> = (0..order.len().saturating_sub(1)).filter(|place| {
            let outside = *place + 1 < middle_start || *place >= middle_end;
            outside && !swapped[*place] && !swapped[place + 1] && order[*place] == low && order[place + 1] == high
        }).map(|place| (place, 2 * (slots[place + 1] - slots[place]))).filter(|(_, step)| *step <= need).collect();
        let Some((place, _)) = swaps.iter().find(|(_, step)| *step == need).or(swaps.first()).copied() else { break };
        order.swap(place, place + 1);
        swapped[place] = true;
        swapped[place + 1] = true;
    }
    order
}

/// Span sizes of at most `most` units, the same read from either end, that add up to `units`.
pub fn symmetric_spans(units: usize, most: usize) -> Vec<usize> {
    let most = most.max(1);
    let mut count = units.div_ceil(most).max(1);
    loop {
        let (base, extra) = (units / count, units % count);
        if extra % 2 == 0 || count % 2 == 1 {
            let mut spans = vec![base; count];
            for index in 0..extra / 2 {
                spans[index] += 1;
                spans[count - 1 - index] += 1;
            }
            if extra % 2 == 1 {
                spans[count / 2] += 1;
            }
            if spans.iter().all(|span| *span <= most) {
                return spans;
            }
        }
        count += 1;
    }
}

/// Units between ties, so that every diffusion lies within the latch-up distance of one.
fn span_units(width: i64, gap: i64) -> usize {
    ((TIE_SPAN - gap) / (width + gap)).max(0) as usize
}

/// Left edges of `units` equal units of a symmetric segment, its ties included.
fn symmetric_positions(units: usize, width: i64, gap: i64) -> Vec<i64> {
    let mut positions = Vec::new();
    let mut x = 0;
    for span in symmetric_spans(units, span_units(width, gap)) {
        for _ in 0..span {
            positions.push(x);
            x += width + gap;
        }
        x += TIE_WIDTH + gap;
    }
    positions
}

// ============================================================================
// Units
// ============================================================================

/// What a row holds, in the order the rows stack from the bottom.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum RowKind {
    Npn,
    Rppd,
    Nmos { bulk: String, thick: bool },
    Pmos { bulk: String, thick: bool },
}

impl RowKind {
    fn of(device: &Device, ground: &str) -> Result<RowKind, String> {
        let net = |terminal: &str| device.net(terminal).ok_or_else(|| format!("{}: terminal {terminal} is not connected", device.name));
        match &device.kind {
            Kind::Mos { model, .. } => {
                let bulk  = net("B")?.to_string();
                let thick = model.starts_with("sg13_hv_");
                if device.kind.pcell().starts_with("pmos") {
                    Ok(RowKind::Pmos { bulk, thick })
                } else if bulk == ground {
                    Ok(RowKind::Nmos { bulk, thick })
                } else {
                    Err(format!("{}: nmos bulk on {bulk}, but the substrate is {ground}", device.name))
                }
            }
            Kind::Rppd { .. } if net("BN")? == ground => Ok(RowKind::Rppd),
            Kind::Npn { .. } if net("E")? == ground && net("BN")? == ground => Ok(RowKind::Npn),
            Kind::Rppd { .. } => Err(format!("{}: rppd body off the substrate {ground}", device.name)),
            Kind::Npn { .. } => Err(format!("{}: npn13G2 emitter or substrate off {ground}", device.name)),
            other => Err(format!("{}: no row draws {}", device.name, other.pcell())),
        }
    }

    fn bulk(&self) -> Option<&str> {
        match self {
            RowKind::Nmos { bulk, .. } | RowKind::Pmos { bulk, .. } => Some(bulk),
            _                                                       => None,
        }
    }

    fn is_mos(&self) -> bool {
        self.bulk().is_some()
    }

    /// Space between the bodies of neighbouring units.
    fn gap(&self) -> i64 {
        match self {
            RowKind::Npn  => 0,
            RowKind::Rppd => RESISTOR_GAP,
            _             => UNIT_GAP,
        }
    }
}

/// The drawn unit of a device: one finger of a MOS, the device itself otherwise.
pub fn unit_kind(kind: &Kind) -> Kind {
    match kind {
        Kind::Mos { model, finger_w, l, .. } => Kind::Mos { model: model.clone(), fingers: 1, finger_w: finger_w.clone(), l: l.clone() },
        other                                => other.clone(),
    }
}

/// The drawn units of every device but the subcells.
pub fn unit_kinds(list: &DeviceList) -> Vec<Kind> {
    list.devices.iter().filter(|device| !matches!(device.kind, Kind::Cell { .. })).map(|device| unit_kind(&device.kind)).collect()
}

/// A device finger, a dummy or a well tie, in row order.
#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub device:   String,
    pub cell:     Option<String>,
    pub nets:     Vec<(String, String)>,
    pub mirrored: bool,
}

pub const DUMMY: &str = "dummy";
pub const TIE:   &str = "tie";

impl Unit {
    fn of(device: &Device) -> Unit {
        Unit { device: device.name.clone(), cell: Some(unit_kind(&device.kind).variant()), nets: device.terminals.clone(), mirrored: false }
    }

    /// The same cell with every terminal on `net`.
    fn dummy(&self, net: &str) -> Unit {
        let nets = self.nets.iter().map(|(terminal, _)| (terminal.clone(), net.to_string())).collect();
        Unit { device: DUMMY.to_string(), cell: self.cell.clone(), nets, mirrored: self.mirrored }
    }

    fn tie(net: &str) -> Unit {
        Unit { device: TIE.to_string(), cell: None, nets: vec![("T".to_string(), net.to_string())], mirrored: false }
    }

    fn net(&self, terminal: &str) -> Option<&str> {
        self.nets.iter().find(|(name, _)| name == terminal).map(|(_, net)| net.as_str())
    }

    fn is_tie(&self) -> bool {
        self.cell.is_none()
    }
}

/// Orients each resistor so that a net it shares with the one before lands on the same side.
fn orient(units: &mut [Unit]) {
    let mut previous: Option<(String, String)> = None;
    for unit in units.iter_mut() {
        let (first, second) = (unit.net("1").unwrap_or("").to_string(), unit.net("2").unwrap_or("").to_string());
        if let Some((bottom, top)) = &previous {
            let upright = (first == *bottom) as u32 + (second == *top) as u32;
            let flipped = (second == *bottom) as u32 + (first == *top) as u32;
            unit.mirrored = flipped > upright;
        }
        previous = Some(if unit.mirrored { (second, first) } else { (first, second) });
    }
}

/// Units of one row, whether a row keeps them whole and whether their ties must be symmetric.
#[derive(Clone, Debug)]
struct Item {
    kind:      RowKind,
    units:     Vec<Unit>,
    whole:     bool,
    symmetric: bool,
}

/// Each member's count shared over `parts` rows as evenly as it divides, larger shares first.
fn shares(counts: &[u32], parts: u32) -> Vec<Vec<u32>> {
    (0..parts).map(|part| counts.iter().map(|count| count / parts + u32::from(part < count % parts)).collect()).collect()
}

/// A group's items: one row for a string, as few rows as fit `width` for matched devices.
fn group_items(group: &Group, devices: &[&Device], ground: &str, width: i64, cells: &BTreeMap<String, DeviceCell>) -> Result<Vec<Item>, String> {
    let kind = RowKind::of(devices[0], ground)?;
    for device in devices {
        if RowKind::of(device, ground)? != kind {
            return Err(format!("group {} mixes rows: {} differs from {}", group.name, device.name, devices[0].name));
        }
    }
    let first = Unit::of(devices[0]);
    if devices.iter().any(|device| Unit::of(device).cell != first.cell) {
        return Err(format!("group {} mixes unit sizes", group.name));
    }
    match group.pattern {
        Pattern::Matched => {
            let bulk = kind.bulk().ok_or_else(|| format!("group {} matches MOS devices only", group.name))?.to_string();
            let counts: Vec<u32> = devices.iter().map(|device| match device.kind {
                Kind::Mos { fingers, .. } => fingers,
                _                         => 1,
            }).collect();
            let most = counts.iter().copied().max().unwrap_or(1);
            let unit_width = body(&first, &kind, cells)?.width();
            let mut items = Vec::new();
            let even = counts.iter().all(|count| count % 2 == 0);
            for parts in 1..=most {
                // Even counts stay even in every row, or the middles of
                // four or more members cannot share one centre.
                let split = shares(&counts, parts);
                if even && parts < most && split.iter().flatten().any(|share| share % 2 == 1) {
                    continue;
                }
                items = split.iter().map(|share| {
                    let members = share.iter().sum::<u32>() as usize;
                    let positions = symmetric_positions(members + 2, unit_width, kind.gap());
                    let mut units = vec![first.dummy(&bulk)];
                    units.extend(interleave_at(share, &positions[1..=members]).into_iter().map(|member| Unit::of(devices[member])));
                    units.push(first.dummy(&bulk));
                    Item { kind: kind.clone(), units, whole: true, symmetric: true }
                }).collect();
                let mut fits = true;
                for item in &items {
                    fits &= row_width(&kind, &with_ties(&kind, &[item], cells)?, cells)? <= width;
                }
                if fits {
                    break;
                }
            }
            Ok(items)
        }
        Pattern::String => {
            if kind != RowKind::Rppd {
                return Err(format!("group {} strings resistors only", group.name));
            }
            let mut units = vec![first.dummy(ground)];
            units.extend(devices.iter().map(|device| Unit::of(device)));
            units.push(first.dummy(ground));
            orient(&mut units);
            Ok(vec![Item { kind, units, whole: true, symmetric: false }])
        }
    }
}

/// Items for every group, then one for each remaining device, by row kind.
fn items(list: &DeviceList, placement: &Placement, width: i64, cells: &BTreeMap<String, DeviceCell>) -> Result<Vec<Item>, String> {
    let mut taken: BTreeMap<&str, &str> = BTreeMap::new();
    let mut items = Vec::new();
    for group in &placement.groups {
        let members = group.select(&list.devices)?;
        for device in &members {
            if let Some(other) = taken.insert(device.name.as_str(), group.name) {
                return Err(format!("{} is in groups {other} and {}", device.name, group.name));
            }
        }
        items.extend(group_items(group, &members, placement.ground, width, cells)?);
    }
    for device in list.devices.iter().filter(|device| !taken.contains_key(device.name.as_str())) {
        if matches!(device.kind, Kind::Cell { .. }) {
            continue;
        }
        let kind = RowKind::of(device, placement.ground)?;
        let fingers = match device.kind {
            Kind::Mos { fingers, .. } => fingers,
            _                         => 1,
        };
        items.push(Item { kind, units: vec![Unit::of(device); fingers as usize], whole: false, symmetric: false });
    }
    Ok(items)
}

// ============================================================================
// Unit geometry
// ============================================================================

/// Where a unit's cell sits along the row: its body, the part that sets the spacing.
fn body(unit: &Unit, kind: &RowKind, cells: &BTreeMap<String, DeviceCell>) -> Result<Rect, String> {
    let Some(name) = &unit.cell else {
        return Ok(Rect::new(0, 0, TIE_WIDTH, 0));
    };
    let cell = cells.get(name).ok_or_else(|| format!("no device cell {name}"))?;
    if kind.is_mos() {
        cell.active.ok_or_else(|| format!("device cell {name} has no Activ extent"))
    } else {
        Ok(cell.bbox)
    }
}

fn row_width(kind: &RowKind, units: &[Unit], cells: &BTreeMap<String, DeviceCell>) -> Result<i64, String> {
    let mut width = 0;
    for (index, unit) in units.iter().enumerate() {
        width += body(unit, kind, cells)?.width() + if index > 0 { kind.gap() } else { 0 };
    }
    Ok(width)
}

/// A row's units with well ties at both ends and close enough for the latch-up rule.
fn with_ties(kind: &RowKind, items: &[&Item], cells: &BTreeMap<String, DeviceCell>) -> Result<Vec<Unit>, String> {
    let units: Vec<Unit> = items.iter().flat_map(|item| item.units.iter().cloned()).collect();
    let Some(bulk) = kind.bulk() else {
        return Ok(units);
    };
    let gap = kind.gap();
    let mut row = vec![Unit::tie(bulk)];
    let mut run = 0;
    for item in items {
        if item.symmetric {
            if run > 0 {
                row.push(Unit::tie(bulk));
                run = 0;
            }
            let width = body(&item.units[0], kind, cells)?.width();
            let most = span_units(width, gap);
            if most == 0 {
                return Err(format!("a {width} nm unit is too wide for the latch-up distance"));
            }
            let mut start = 0;
            for span in symmetric_spans(item.units.len(), most) {
                row.extend(item.units[start..start + span].iter().cloned());
                row.push(Unit::tie(bulk));
                start += span;
            }
            continue;
        }
        for unit in &item.units {
            let width = body(unit, kind, cells)?.width();
            if width + 2 * gap > TIE_SPAN {
                return Err(format!("{}: a {width} nm unit is too wide for the latch-up distance", unit.device));
            }
            if run > 0 && run + gap + width + 2 * gap > TIE_SPAN {
                row.push(Unit::tie(bulk));
                run = 0;
            }
            row.push(unit.clone());
            run += width + if run > 0 { gap } else { 0 };
        }
    }
    if run > 0 {
        row.push(Unit::tie(bulk));
    }
    Ok(row)
}

/// Fills rows of each kind up to `width` in item order, a group never split.
fn pack(items: &[Item], width: i64, cells: &BTreeMap<String, DeviceCell>) -> Result<Vec<(RowKind, Vec<Unit>)>, String> {
    let mut kinds: Vec<RowKind> = items.iter().map(|item| item.kind.clone()).collect();
    kinds.sort();
    kinds.dedup();
    let mut rows = Vec::new();
    for kind in kinds {
        let mut current: Vec<&Item> = Vec::new();
        let mut pieces: Vec<Item> = Vec::new();
        for item in items.iter().filter(|item| item.kind == kind) {
            if item.whole {
                pieces.push(item.clone());
                continue;
            }
            // A device longer than a row breaks between fingers.
            let mut units = item.units.clone();
            while !units.is_empty() {
                let mut take = units.len();
                while take > 1 && row_width(&kind, &with_ties(&kind, &[&Item { units: units[..take].to_vec(), ..item.clone() }], cells)?, cells)? > width {
                    take -= 1;
                }
                pieces.push(Item { units: units.drain(..take).collect(), ..item.clone() });
            }
        }
        for piece in &pieces {
            // A matched row holds its group alone, with a dummy at each end.
            if piece.symmetric {
                if !current.is_empty() {
                    rows.push((kind.clone(), with_ties(&kind, &current, cells)?));
                    current.clear();
                }
                rows.push((kind.clone(), with_ties(&kind, &[piece], cells)?));
                continue;
            }
            let mut trial = current.clone();
            trial.push(piece);
            if !current.is_empty() && row_width(&kind, &with_ties(&kind, &trial, cells)?, cells)? > width {
                rows.push((kind.clone(), with_ties(&kind, &current, cells)?));
                trial = vec![piece];
            }
            current = trial;
        }
        if !current.is_empty() {
            rows.push((kind.clone(), with_ties(&kind, &current, cells)?));
        }
    }
    Ok(rows)
}

// ============================================================================
// Rows
// ============================================================================

/// A unit as placed, in the row's own coordinates (baseline at y = 0).
#[derive(Clone, Debug)]
pub struct Placed {
    pub unit: Unit,
    pub x:    i64,
    pub y:    i64,
    pub body: Rect,
}

/// A Metal2 bar across a row that joins one terminal of every unit, such as the npn13G2 emitters.
#[derive(Clone, Debug)]
pub struct Rail {
    pub net: String,
    pub y0:  i64,
    pub y1:  i64,
}

/// A drawn row in its own coordinates.
#[derive(Clone, Debug)]
pub struct Row {
    pub kind:   RowKind,
    pub units:  Vec<Placed>,
    pub shapes: Vec<(Layer, Rect)>,
    pub access: Vec<Access>,
    pub rails:  Vec<Rail>,
    pub extent: Rect,
}

impl Row {
    pub fn shifted(&self, dx: i64, dy: i64) -> Row {
        Row {
            kind:   self.kind.clone(),
            units:  self.units.iter().map(|placed| Placed { x: placed.x + dx, y: placed.y + dy, body: placed.body.shifted(dx, dy), ..placed.clone() }).collect(),
            shapes: self.shapes.iter().map(|(layer, rect)| (*layer, rect.shifted(dx, dy))).collect(),
            access: self.access.iter().map(|access| Access { x: access.x + dx, y: access.y + dy, ..access.clone() }).collect(),
            rails:  self.rails.iter().map(|rail| Rail { net: rail.net.clone(), y0: rail.y0 + dy, y1: rail.y1 + dy }).collect(),
            extent: self.extent.shifted(dx, dy),
        }
    }
}

/// A pin of a placed cell in row coordinates.
fn pin_rect(cell: &DeviceCell, placed: &Placed, terminal: &str) -> Result<Rect, String> {
    let rect = cell.terminal(terminal)?.rect;
    Ok(if placed.unit.mirrored { rect.mirrored(placed.x, placed.y) } else { rect.shifted(placed.x, placed.y) })
}

fn cell_box(cell: &DeviceCell, placed: &Placed) -> Rect {
    if placed.unit.mirrored { cell.bbox.mirrored(placed.x, placed.y) } else { cell.bbox.shifted(placed.x, placed.y) }
}

/// A column of contacts centred in `rect`, at the ring's contact pitch.
fn contact_column(shapes: &mut Vec<(Layer, Rect)>, rect: Rect) {
    let pitch = CNT_A + CNT_B + 20;
    let usable = rect.height() - 2 * CNT_C;
    let count = 1 + (usable - CNT_A).max(0) / pitch;
    let span = CNT_A + (count - 1) * pitch;
    let start = rect.y0 + CNT_C + (usable - span) / 2 / GRID * GRID;
    let (x, _) = rect.centre();
    for index in 0..count {
        let y = start + index * pitch;
        shapes.push((CONT, Rect::new(x - CNT_A / 2, y, x + CNT_A / 2, y + CNT_A)));
    }
}

/// The access point of a terminal whose stub leaves the pin on the side it faces.
fn pin_access(net: &str, pin: Rect, centre_y: i64) -> Access {
    let (x, y) = pin.centre();
    if y >= centre_y {
        Access { net: net.to_string(), x, y: (pin.y1 - WIRE / 2).max(y), side: Side::Top }
    } else {
        Access { net: net.to_string(), x, y: (pin.y0 + WIRE / 2).min(y), side: Side::Bottom }
    }
}

fn draw_row(kind: &RowKind, units: Vec<Unit>, cells: &BTreeMap<String, DeviceCell>) -> Result<Row, String> {
    let mut placed = Vec::new();
    let mut cursor = 0;
    for unit in units {
        let body_rect = body(&unit, kind, cells)?;
        let (x, y) = match &unit.cell {
            None    => (cursor, 0),
            Some(_) if kind.is_mos() => (cursor - body_rect.x0, -body_rect.y0),
            Some(name) => {
                let bbox = cells[name].bbox;
                let y = if unit.mirrored && *kind == RowKind::Rppd { bbox.y0 + bbox.y1 } else { 0 };
                (cursor - body_rect.x0, y)
            }
        };
        let shown = if unit.mirrored { body_rect.mirrored(x, y) } else { body_rect.shifted(x, y) };
        cursor += body_rect.width() + kind.gap();
        placed.push(Placed { unit, x, y, body: shown });
    }

    let mut shapes = Vec::new();
    let mut access = Vec::new();
    let mut rails: Vec<Rail> = Vec::new();
    let mut extent: Option<Rect> = None;
    let grow = |rect: Rect, extent: &mut Option<Rect>| *extent = Some(extent.map_or(rect, |known| known.union(&rect)));
    let height = placed.iter().filter(|unit| !unit.unit.is_tie()).map(|unit| unit.body.y1).max().unwrap_or(0).max(TIE_HEIGHT);

    for unit in &placed {
        let Some(name) = &unit.unit.cell else {
            // Well tie: diffusion, contacts and a Metal1 strip up to the top channel
            let bulk = unit.unit.net("T").unwrap_or("");
            let rect = Rect::new(unit.x, 0, unit.x + TIE_WIDTH, height);
            shapes.push((ACTIV, rect));
            contact_column(&mut shapes, rect);
            shapes.push((Metal::Metal1.drawing(), rect));
            if matches!(kind, RowKind::Nmos { .. }) {
                shapes.push((PSD, rect.grown(PSD_C1)));
            }
            grow(rect.grown(NW_C1), &mut extent);
            access.push(Access { net: bulk.to_string(), x: unit.x + TIE_WIDTH / 2, y: height - WIRE / 2, side: Side::Top });
            continue;
        };
        let cell = &cells[name];
        let outline = cell_box(cell, unit);
        grow(outline, &mut extent);
        let (_, centre_y) = outline.centre();
        match kind {
            RowKind::Nmos { .. } | RowKind::Pmos { .. } => {
                for terminal in ["S", "D"] {
                    let net = unit.unit.net(terminal).ok_or_else(|| format!("{}: terminal {terminal} is not connected", unit.unit.device))?;
                    let pin = pin_rect(cell, unit, terminal)?;
                    access.push(Access { net: net.to_string(), x: pin.centre().0, y: (pin.y1 - WIRE / 2).max(pin.centre().1), side: Side::Top });
                }

                // Gate contact below the diffusion
                let gate = pin_rect(cell, unit, "G")?;
                let net = unit.unit.net("G").ok_or_else(|| format!("{}: terminal G is not connected", unit.unit.device))?;
                let active = unit.body.y0;
                let (x, _) = gate.centre();
                let contact_y = active - GATE_DROP - CNT_A / 2;
                let pad = Rect::centred(x, contact_y, GATE_PAD, GATE_PAD);
                shapes.push((GATPOLY, Rect::new(gate.x0, pad.y0, gate.x1, gate.y0 + GAT_C / 2)));
                shapes.push((GATPOLY, pad));
                shapes.push((CONT, Rect::centred(x, contact_y, CNT_A, CNT_A)));
                shapes.push((Metal::Metal1.drawing(), pad));
                grow(pad.grown(TGO_C), &mut extent);
                access.push(Access { net: net.to_string(), x, y: contact_y, side: Side::Bottom });
            }
            RowKind::Rppd => {
                for terminal in ["1", "2"] {
                    let net = unit.unit.net(terminal).ok_or_else(|| format!("{}: terminal {terminal} is not connected", unit.unit.device))?;
                    access.push(pin_access(net, pin_rect(cell, unit, terminal)?, centre_y));
                }
            }
            RowKind::Npn => {
                for terminal in ["C", "B"] {
                    let net = unit.unit.net(terminal).ok_or_else(|| format!("{}: terminal {terminal} is not connected", unit.unit.device))?;
                    access.push(pin_access(net, pin_rect(cell, unit, terminal)?, centre_y));
                }
                let emitter = pin_rect(cell, unit, "E")?;
                let net = unit.unit.net("E").unwrap_or("").to_string();
                match rails.first() {
                    Some(rail) if (rail.y0, rail.y1) != (emitter.y0, emitter.y1) || rail.net != net => {
                        return Err(format!("{}: its emitter is off the row's emitter bar", unit.unit.device));
                    }
                    Some(_) => {}
                    None    => rails.push(Rail { net, y0: emitter.y0, y1: emitter.y1 }),
                }
            }
        }
    }
    let mut extent = extent.ok_or("an empty row")?;

    // Wells over the whole row
    if let RowKind::Pmos { thick, .. } | RowKind::Nmos { thick, .. } = kind {
        if *thick {
            shapes.push((TGO, extent));
        }
        if matches!(kind, RowKind::Pmos { .. }) {
            shapes.push((NWELL, extent));
        }
    }
    for (_, rect) in &shapes {
        extent = extent.union(rect);
    }
    Ok(Row { kind: kind.clone(), units: placed, shapes, access, rails, extent })
}

/// The row units of every device but the subcells, packed into rows of at most `width`
/// where no group is wider.
pub fn plan(list: &DeviceList, placement: &Placement, cells: &BTreeMap<String, DeviceCell>, width: i64) -> Result<Vec<Row>, String> {
    let items = items(list, placement, width, cells)?;
    for device in &list.devices {
        if let Kind::Mos { finger_w, .. } = &device.kind {
            if finger_w.nanometres < 300 && finger_w.nanometres % 10 != 0 {
                return Err(format!("{}: a {} nm finger under 0.3 um must be a multiple of 10 nm", device.name, finger_w.nanometres));
            }
        }
    }
    let mut widest = width;
    for item in items.iter().filter(|item| item.whole) {
        widest = widest.max(row_width(&item.kind, &with_ties(&item.kind, &[item], cells)?, cells)?);
    }
    pack(&items, widest, cells)?.into_iter().map(|(kind, units)| draw_row(&kind, units, cells)).collect()
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;

    /// Twice each member's offset from the row centre, summed over its units.
    fn offsets(order: &[usize], members: usize) -> Vec<i64> {
        let twice_centre = order.len() as i64 - 1;
        (0..members).map(|member| {
            order.iter().enumerate().filter(|(_, at)| **at == member).map(|(place, _)| 2 * place as i64 - twice_centre).sum()
        }).collect()
    }

    fn counts_of(order: &[usize], members: usize) -> Vec<u32> {
        (0..members).map(|member| order.iter().filter(|at| **at == member).count() as u32).collect()
    }

    #[test]
    fn two_members_interleave_as_abba() {
        assert_eq!(interleave(&[4, 4]), vec![0, 1, 1, 0, 0, 1, 1, 0]);
        let order = interleave(&[60, 60]);
        assert_eq!(offsets(&order, 2), vec![0, 0]);
        assert_eq!(&order[..8], &[0, 1, 1, 0, 0, 1, 1, 0]);
    }

    #[test]
    fn three_odd_members_share_the_centre() {
        for count in [3, 5, 17] {
            let order = interleave(&[count, count, count]);
            assert_eq!(counts_of(&order, 3), vec![count; 3]);
            assert_eq!(offsets(&order, 3), vec![0, 0, 0], "{count} each: {order:?}");
        }
    }

    #[test]
    fn unequal_counts_share_the_centre_in_either_order() {
        for counts in [vec![2, 1], vec![1, 2], vec![4, 2], vec![2, 4], vec![5, 3, 3], vec![3, 3, 5]] {
            let order = interleave(&counts);
            assert_eq!(counts_of(&order, counts.len()), counts);
            assert!(offsets(&order, counts.len()).iter().all(|offset| *offset == 0), "{counts:?}: {order:?}");
        }
    }

    #[test]
    fn two_odd_members_stay_half_a_unit_apart() {
        let order = interleave(&[3, 3]);
        assert_eq!(counts_of(&order, 2), vec![3, 3]);
        let offsets = offsets(&order, 2);
        assert_eq!(offsets[0] + offsets[1], 0);
        assert!(offsets[0].abs() <= 2, "{order:?}");
    }

    #[test]
    fn members_share_the_centre_across_ties() {
        for (counts, width) in [(vec![17, 17, 17], 10_680), (vec![3, 3, 3], 1_680), (vec![4, 4], 10_680), (vec![60, 60], 3_180)] {
            let units = counts.iter().sum::<u32>() as usize;
            let positions = symmetric_positions(units + 2, width, UNIT_GAP);
            let slots = &positions[1..=units];
            let order = interleave_at(&counts, slots);
            let twice_centre = slots[0] + slots[units - 1];
            for member in 0..counts.len() {
                let offset: i64 = order.iter().enumerate().filter(|(_, at)| **at == member).map(|(place, _)| 2 * slots[place] - twice_centre).sum();
                assert_eq!(offset, 0, "{counts:?}, member {member}: {order:?}");
            }
        }
    }

    #[test]
    fn spans_read_the_same_from_either_end() {
        for (units, most) in [(53, 3), (11, 4), (62, 14), (10, 10), (7, 2), (1, 5)] {
            let spans = symmetric_spans(units, most);
            assert_eq!(spans.iter().sum::<usize>(), units);
            assert!(spans.iter().all(|span| *span <= most && *span > 0), "{units}, {most}: {spans:?}");
            let reversed: Vec<usize> = spans.iter().rev().copied().collect();
            assert_eq!(spans, reversed);
        }
    }

    #[test]
    fn shared_nets_keep_to_one_side() {
        let unit = |first: &str, second: &str| Unit {
            device:   "r".to_string(),
            cell:     Some("rppd".to_string()),
            nets:     vec![("1".to_string(), first.to_string()), ("2".to_string(), second.to_string()), ("BN".to_string(), "VSS".to_string())],
            mirrored: false,
        };
        let mut units = vec![unit("top", "n1"), unit("n1", "n2"), unit("n2", "n3"), unit("n3", "VSS")];
        orient(&mut units);
        let flips: Vec<bool> = units.iter().map(|unit| unit.mirrored).collect();
        assert_eq!(flips, vec![false, true, false, true]);
    }
}
