// ----------------------------------------------------------------------------
// devices.rs    Device list shared by the netlist and the layout
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::record::{format_nanometres, BgrCore, Size};

// ============================================================================
// Devices
// ============================================================================

#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    Npn  { nx: u32, le: Size, we: Size },
    Rppd { w: Size, l: Size, ps: Size },
    Mos  { model: String, fingers: u32, finger_w: Size, l: Size },
}

impl Kind {
    pub fn pcell(&self) -> &str {
        match self {
            Kind::Npn { .. }         => "npn13G2",
            Kind::Rppd { .. }        => "rppd",
            Kind::Mos { model, .. } if model.starts_with("sg13_hv_p") => "pmosHV",
            Kind::Mos { model, .. } if model.starts_with("sg13_hv_n") => "nmosHV",
            Kind::Mos { model, .. } if model.starts_with("sg13_lv_p") => "pmos",
            Kind::Mos { .. }         => "nmos",
        }
    }

    /// The PCell parameters, as strings in the record's own form.
    pub fn pcell_parameters(&self) -> BTreeMap<String, String> {
        let mut parameters = BTreeMap::new();
        match self {
            Kind::Npn { nx, le, we } => {
                parameters.insert("Nx".to_string(), nx.to_string());
                parameters.insert("le".to_string(), le.text.clone());
                parameters.insert("we".to_string(), we.text.clone());
            }
            Kind::Rppd { w, l, ps } => {
                parameters.insert("w".to_string(), w.text.clone());
                parameters.insert("l".to_string(), l.text.clone());
                parameters.insert("b".to_string(), "0".to_string());
                parameters.insert("ps".to_string(), ps.text.clone());
            }
            Kind::Mos { fingers, finger_w, l, .. } => {
                parameters.insert("w".to_string(), format_nanometres(finger_w.nanometres * *fingers as i64));
                parameters.insert("l".to_string(), l.text.clone());
                parameters.insert("ng".to_string(), fingers.to_string());
            }
        }
        parameters
    }

    /// The model and its instance parameters for the SPICE netlist.
    pub fn spice(&self) -> (String, Vec<(String, String)>) {
        match self {
            Kind::Npn { nx, le, we } => ("npn13G2".to_string(), vec![
                ("Nx".to_string(), nx.to_string()),
                ("le".to_string(), le.spice()),
                ("we".to_string(), we.spice()),
            ]),
            Kind::Rppd { w, l, ps } => ("rppd".to_string(), vec![
                ("w".to_string(),  w.spice()),
                ("l".to_string(),  l.spice()),
                ("b".to_string(),  "0".to_string()),
                ("ps".to_string(), ps.spice()),
            ]),
            Kind::Mos { model, fingers, finger_w, l } => (model.clone(), vec![
                ("w".to_string(),  format_nanometres(finger_w.nanometres * *fingers as i64)),
                ("l".to_string(),  l.spice()),
                ("ng".to_string(), fingers.to_string()),
            ]),
        }
    }

    /// A cell name that is the same for every device drawn alike.
    pub fn variant(&self) -> String {
        let mut name = self.pcell().to_string();
        for (key, value) in self.pcell_parameters() {
            name.push('_');
            name.push_str(&key);
            name.push_str(&value.replace('.', "p"));
        }
        name
    }
}

/// Where the layout places a device. An array unit names the strap that joins its row.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Slot {
    Array { row: u32, column: u32, strap: Option<u32> },
    Resistor { row: u32, column: u32 },
}

#[derive(Clone, Debug)]
pub struct Device {
    pub name:      String,
    pub kind:      Kind,
    pub terminals: Vec<(String, String)>,
    pub slot:      Slot,
}

impl Device {
    pub fn net(&self, terminal: &str) -> Option<&str> {
        self.terminals.iter().find(|(name, _)| name == terminal).map(|(_, net)| net.as_str())
    }
}

#[derive(Clone, Debug)]
pub struct DeviceList {
    pub cell:    String,
    pub about:   String,
    pub ports:   Vec<String>,
    pub devices: Vec<Device>,
}

// ============================================================================
// npn13G2 array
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
// Bandgap core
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

pub fn bgr_core(core: &BgrCore) -> DeviceList {
    let npn = Kind::Npn { nx: 1, le: core.npn_le.clone(), we: core.npn_we.clone() };
    let unit = Kind::Rppd { w: core.resistor_w.clone(), l: core.resistor_l.clone(), ps: core.resistor_ps.clone() };
    let mut devices = Vec::new();

    // Common-centroid npn13G2 array
    let plan = ArrayPlan::new(core.q1_units).expect("the record checks the unit count");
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

    DeviceList {
        cell:    "bgr_core".to_string(),
        about:   format!("Bandgap core with {} and {} npn13G2 units and rppd branches", core.q1_units, core.q2_units),
        ports:   vec!["A".to_string(), "B".to_string(), "VSS".to_string()],
        devices,
    }
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;
    use crate::record::Record;

    fn list() -> DeviceList {
        let record = Record::parse("designs/ldo12.toml", include_str!("../designs/ldo12.toml")).expect("record");
        bgr_core(&record.bgr_core)
    }

    fn core_with_units(units: u32) -> DeviceList {
        let mut core = Record::parse("designs/ldo12.toml", include_str!("../designs/ldo12.toml")).expect("record").bgr_core;
        let plan = ArrayPlan::new(units).expect("plan");
        core.q1_units    = units;
        core.q2_units    = Q2_GROUPS * units;
        core.npn_dummies = plan.dummies();
        bgr_core(&core)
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

    #[test]
    fn both_groups_share_the_array_centre() {
        for units in [1, 4, 16, 24, 32] {
            let list = core_with_units(units);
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
    fn mos_width_is_fingers_times_finger_width() {
        let kind = Kind::Mos {
            model:    "sg13_hv_pmos".to_string(),
            fingers:  5,
            finger_w: Size::parse("w", "0.37u").expect("size"),
            l:        Size::parse("l", "0.45u").expect("size"),
        };
        assert_eq!(kind.pcell_parameters()["w"], "1.85u");
        assert_eq!(kind.spice().1[0].1, "1.85u");
    }
}
