// ----------------------------------------------------------------------------
// gmid/plan.rs    Swept devices, lengths and bias grids
// ----------------------------------------------------------------------------

use super::error::TableError;

pub const KIT: &str = "ihp-sg13g2";

// ============================================================================
// MOS devices
// ============================================================================

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Family {
    Lv,
    Hv,
}

impl Family {
    pub fn name(self) -> &'static str {
        match self {
            Family::Lv => "lv",
            Family::Hv => "hv",
        }
    }

    pub fn library(self) -> &'static str {
        match self {
            Family::Lv => "cornerMOSlv.lib",
            Family::Hv => "cornerMOShv.lib",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Device {
    LvNmos,
    LvPmos,
    HvNmos,
    HvPmos,
}

impl Device {
    pub const ALL: [Device; 4] = [Device::LvNmos, Device::LvPmos, Device::HvNmos, Device::HvPmos];

    pub fn name(self) -> &'static str {
        match self {
            Device::LvNmos => "sg13_lv_nmos",
            Device::LvPmos => "sg13_lv_pmos",
            Device::HvNmos => "sg13_hv_nmos",
            Device::HvPmos => "sg13_hv_pmos",
        }
    }

    pub fn parse(name: &str) -> Result<Device, TableError> {
        Device::ALL
            .into_iter()
            .find(|device| device.name() == name)
            .ok_or_else(|| TableError::UnknownDevice { device: name.to_string() })
    }

    pub fn family(self) -> Family {
        match self {
            Device::LvNmos | Device::LvPmos => Family::Lv,
            Device::HvNmos | Device::HvPmos => Family::Hv,
        }
    }

    pub fn is_pmos(self) -> bool {
        matches!(self, Device::LvPmos | Device::HvPmos)
    }

    /// Shortest drawn length the kit's PCell accepts
    pub fn minimum_length_nm(self) -> i64 {
        match self {
            Device::LvNmos | Device::LvPmos => 130,
            Device::HvNmos                  => 450,
            Device::HvPmos                  => 400,
        }
    }
}

// ============================================================================
// Grids
// ============================================================================

/// Bias grid of one family
#[derive(Clone, Debug, PartialEq)]
pub struct Bias {
    pub vds_mv:      Vec<i64>,
    pub vgs_top_mv:  i64,
    pub vgs_step_mv: i64,
}

impl Bias {
    pub fn vgs_points(&self) -> usize {
        (self.vgs_top_mv / self.vgs_step_mv) as usize + 1
    }
}

/// npn13G2 grid: diode currents per decade and temperatures
#[derive(Clone, Debug, PartialEq)]
pub struct NpnGrid {
    pub lowest_decade:  i32,
    pub decades:        i32,
    pub per_decade:     i32,
    pub coldest:        i64,
    pub hottest:        i64,
    pub celsius_step:   i64,
}

impl NpnGrid {
    pub fn currents(&self) -> Vec<f64> {
        (0..=self.decades * self.per_decade)
            .map(|index| 10f64.powf(self.lowest_decade as f64 + index as f64 / self.per_decade as f64))
            .collect()
    }

    pub fn temperatures(&self) -> Vec<i64> {
        (self.coldest..=self.hottest).step_by(self.celsius_step as usize).collect()
    }
}

/// Everything one table build sweeps
#[derive(Clone, Debug, PartialEq)]
pub struct Plan {
    pub name:            &'static str,
    pub lengths_nm:      Vec<(Device, Vec<i64>)>,
    pub lv:              Bias,
    pub hv:              Bias,
    pub finger_width_nm: i64,
    pub fingers:         u32,
    pub npn:             NpnGrid,
    pub npn_le:          &'static str,
    pub npn_we:          &'static str,
}

impl Plan {
    /// The tables the sizer reads
    pub fn full() -> Plan {
        let lv_lengths = vec![130, 180, 260, 500, 1000, 2000, 5000, 10000];
        Plan {
            name:       "full",
            lengths_nm: vec![
                (Device::LvNmos, lv_lengths.clone()),
                (Device::LvPmos, lv_lengths),
                (Device::HvNmos, vec![450, 600, 1000, 2000, 5000, 10000]),
                (Device::HvPmos, vec![400, 600, 1000, 2000, 5000, 10000, 20000]),
            ],
            lv:              Bias { vds_mv: vec![100, 300, 600, 900, 1200], vgs_top_mv: 1200, vgs_step_mv: 10 },
            hv:              Bias { vds_mv: vec![100, 300, 600, 1000, 1500, 2200], vgs_top_mv: 2700, vgs_step_mv: 10 },
            finger_width_nm: 5000,
            fingers:         2,
            npn:             NpnGrid {
                lowest_decade: -9,
                decades:       5,
                per_decade:    8,
                coldest:       -40,
                hottest:       125,
                celsius_step:  5,
            },
            npn_le:          "0.9u",
            npn_we:          "0.07u",
        }
    }

    /// A coarse table small enough to commit as a test case
    pub fn small() -> Plan {
        Plan {
            name:       "small",
            lengths_nm: vec![
                (Device::LvNmos, vec![130, 1000]),
                (Device::LvPmos, vec![130, 1000]),
                (Device::HvNmos, vec![450, 2000]),
                (Device::HvPmos, vec![400, 2000]),
            ],
            lv:  Bias { vds_mv: vec![300, 900], vgs_top_mv: 1200, vgs_step_mv: 50 },
            hv:  Bias { vds_mv: vec![300, 1500], vgs_top_mv: 2700, vgs_step_mv: 100 },
            npn: NpnGrid { lowest_decade: -8, decades: 2, per_decade: 2, coldest: -40, hottest: 125, celsius_step: 55 },
            ..Plan::full()
        }
    }

    pub fn bias(&self, family: Family) -> &Bias {
        match family {
            Family::Lv => &self.lv,
            Family::Hv => &self.hv,
        }
    }

    pub fn width_nm(&self) -> i64 {
        self.finger_width_nm * self.fingers as i64
    }

    /// Every swept (device, length) pair, families in order
    pub fn instances(&self) -> Vec<(Device, i64)> {
        let mut instances = Vec::new();
        for (device, lengths) in &self.lengths_nm {
            for length in lengths {
                instances.push((*device, *length));
            }
        }
        instances
    }
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grids_start_at_the_kit_minimum_and_reach_their_longest() {
        for plan in [Plan::full(), Plan::small()] {
            for (device, lengths) in &plan.lengths_nm {
                assert_eq!(lengths[0], device.minimum_length_nm(), "{}", device.name());
                assert!(lengths.windows(2).all(|pair| pair[0] < pair[1]));
            }
        }
        let full = Plan::full();
        for (device, lengths) in &full.lengths_nm {
            let longest = if matches!(device, Device::HvPmos) { 20_000 } else { 10_000 };
            assert_eq!(*lengths.last().unwrap(), longest, "{}", device.name());
        }
    }

    #[test]
    fn npn_grid_spans_one_nanoampere_to_100_microamperes() {
        let grid = Plan::full().npn;
        let currents = grid.currents();
        assert_eq!(currents.len(), 41);
        assert!((currents[0] - 1e-9).abs() < 1e-21);
        assert!((currents[40] - 1e-4).abs() < 1e-16);
        assert_eq!(grid.temperatures().first(), Some(&-40));
        assert_eq!(grid.temperatures().last(), Some(&125));
    }

    #[test]
    fn device_names_parse_and_unknown_ones_fail() {
        for device in Device::ALL {
            assert_eq!(Device::parse(device.name()).expect("kit device"), device);
        }
        assert!(Device::parse("nokit_lv_nmos").is_err());
        assert!(Device::parse("").is_err());
    }
}
