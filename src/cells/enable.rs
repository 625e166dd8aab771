// ----------------------------------------------------------------------------
// cells/enable.rs    Enable inverter, power-down and hold on G
// ----------------------------------------------------------------------------

use super::{fixed, Schematic, NMOS, PMOS};
use crate::devices::DeviceList;

pub const PORTS: [&str; 6] = ["VIN", "VSS", "EN", "DISABLE", "READY", "G"];

pub fn devices() -> DeviceList {
    let mut cell = Schematic::new("enable", "VIN-referred enable inverter, G held at VIN until READY", &PORTS);
    cell.mos("inverter_p", &fixed(PMOS, "1u", "0.4u", 1), "DISABLE", "EN", "VIN", "VIN");
    cell.mos("inverter_n", &fixed(NMOS, "0.5u", "0.45u", 1), "DISABLE", "EN", "VSS", "VSS");
    cell.mos("off_gate", &fixed(PMOS, "2u", "0.4u", 1), "G", "EN", "VIN", "VIN");
    cell.mos("hold", &fixed(PMOS, "5u", "0.4u", 1), "G", "READY", "VIN", "VIN");
    cell.finish()
}
