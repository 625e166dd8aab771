// ----------------------------------------------------------------------------
// cells/pass_device.rs    sg13_hv_pmos pass device, bulk on VIN
// ----------------------------------------------------------------------------

use super::{Fields, Schematic};
use crate::devices::DeviceList;
use crate::record::{Record, RecordError};

pub const PORTS: [&str; 3] = ["VIN", "G", "VOUT"];

pub fn devices(record: &Record) -> Result<DeviceList, RecordError> {
    let fields = Fields::of(record, "pass_device")?;
    let mut cell = Schematic::new("pass_device", "sg13_hv_pmos pass device in fingers", &PORTS);
    cell.mos("pass", fields.device("pass")?, "VOUT", "G", "VIN", "VIN");
    Ok(cell.finish())
}
