// ----------------------------------------------------------------------------
// cells/compensation.rs    Miller capacitor Cc from G to VOUT
// ----------------------------------------------------------------------------

use super::{Fields, Schematic};
use crate::devices::DeviceList;
use crate::record::{Record, RecordError};

pub const PORTS: [&str; 2] = ["G", "VOUT"];

pub fn devices(record: &Record) -> Result<DeviceList, RecordError> {
    let fields = Fields::of(record, "compensation")?;
    let side = fields.length("side")?;
    let mut cell = Schematic::new("compensation", "cap_cmim Miller capacitor, top plate on G", &PORTS);
    for index in 1..=fields.count("units")? {
        cell.mim(&format!("miller_{index}"), side, "G", "VOUT");
    }
    Ok(cell.finish())
}
