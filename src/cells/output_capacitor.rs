// ----------------------------------------------------------------------------
// cells/output_capacitor.rs    cap_cmim output capacitor on VOUT
// ----------------------------------------------------------------------------

use super::capacitor_array;
use crate::devices::DeviceList;
use crate::record::{Record, RecordError};

pub const PORTS: [&str; 2] = ["VOUT", "VSS"];

pub fn devices(record: &Record) -> Result<DeviceList, RecordError> {
    capacitor_array(record, "output_capacitor", "cap_cmim units from VOUT to VSS", "output", PORTS)
}
