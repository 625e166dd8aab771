// ----------------------------------------------------------------------------
// cells/compensation.rs    Miller capacitor Cc from G to VOUT
// ----------------------------------------------------------------------------

use super::capacitor_array;
use crate::devices::DeviceList;
use crate::record::{Record, RecordError};

pub const PORTS: [&str; 2] = ["G", "VOUT"];

pub fn devices(record: &Record) -> Result<DeviceList, RecordError> {
    capacitor_array(record, "compensation", "cap_cmim Miller capacitor, top plate on G", "miller", PORTS)
}
