// ----------------------------------------------------------------------------
// cells/divider.rs    Two equal rppd strings from SENSE to VSS
// ----------------------------------------------------------------------------

use super::{Fields, Schematic};
use crate::devices::DeviceList;
use crate::record::{Record, RecordError};

pub const PORTS: [&str; 3] = ["SENSE", "FB", "VSS"];

pub fn devices(record: &Record) -> Result<DeviceList, RecordError> {
    let fields = Fields::of(record, "divider")?;
    let (w, l, ps) = (fields.length("resistor_w")?, fields.length("resistor_l")?, &record.bgr_core.resistor_ps);
    let units = fields.count("string_units")?;
    let mut cell = Schematic::new("divider", "Interleaved rppd strings, FB at half of SENSE", &PORTS);

    // Upper and lower strings, units alternating
    for index in 1..=units {
        for (string, start, end) in [("upper", "SENSE", "FB"), ("lower", "FB", "VSS")] {
            let top = if index == 1 { start.to_string() } else { format!("{string}_{}", index - 1) };
            let bottom = if index == units { end.to_string() } else { format!("{string}_{index}") };
            cell.rppd(&format!("{string}_{index}"), w, l, ps, &top, &bottom);
        }
    }

    // Dummies at both ends
    cell.rppd("dummy_1", w, l, ps, "VSS", "VSS");
    cell.rppd("dummy_2", w, l, ps, "VSS", "VSS");
    Ok(cell.finish())
}
