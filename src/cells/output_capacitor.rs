// ----------------------------------------------------------------------------
// cells/output_capacitor.rs    cap_cmim output capacitor on VOUT
// ----------------------------------------------------------------------------

use super::{Fields, Schematic};
use crate::devices::DeviceList;
use crate::record::{Record, RecordError};

pub const PORTS: [&str; 2] = ["VOUT", "VSS"];

pub fn devices(record: &Record) -> Result<DeviceList, RecordError> {
    let fields = Fields::of(record, "output_capacitor")?;
    let side = fields.length("side")?;
    let mut cell = Schematic::new("output_capacitor", "cap_cmim units from VOUT to VSS", &PORTS);
    for index in 1..=fields.count("units")? {
        cell.mim(&format!("output_{index}"), side, "VOUT", "VSS");
    }
    Ok(cell.finish())
}
