// ----------------------------------------------------------------------------
// devices.rs    Device types shared by the netlist and the layout
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::record::{format_nanometres, Size};

// ============================================================================
// Devices
// ============================================================================

#[derive(Clone, Debug, PartialEq)]
pub enum Kind {
    Npn  { nx: u32, le: Size, we: Size },
    Rppd { w: Size, l: Size, ps: Size },
    Mos  { model: String, fingers: u32, finger_w: Size, l: Size },
    Mim  { w: Size, l: Size },
    Cell { name: String, ports: Vec<String> },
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
            Kind::Mim { .. }         => "cmim",
            Kind::Cell { name, .. }  => name,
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
            Kind::Mim { w, l } => {
                parameters.insert("w".to_string(), w.text.clone());
                parameters.insert("l".to_string(), l.text.clone());
            }
            Kind::Cell { .. } => {}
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
            Kind::Mim { w, l } => ("cap_cmim".to_string(), vec![
                ("w".to_string(), w.spice()),
                ("l".to_string(), l.spice()),
            ]),
            Kind::Cell { name, .. } => (name.clone(), Vec::new()),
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
    Unplaced,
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
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;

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
