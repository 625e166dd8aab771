// ----------------------------------------------------------------------------
// cells/ldo12.rs    Top cell of the regulator and its hierarchy
// ----------------------------------------------------------------------------

use super::{bandgap, bgr_core, compensation, divider, enable, error_amplifier, output_capacitor, pass_device, transient_path, Schematic};
use crate::devices::DeviceList;
use crate::record::{Record, RecordError};

pub const PORTS: [&str; 5] = ["VIN", "VSS", "EN", "VOUT", "SENSE"];

/// Every cell of the regulator, leaf cells first and ldo12 last
pub fn hierarchy(record: &Record) -> Result<Vec<DeviceList>, RecordError> {
    let core = bgr_core::devices(&record.bgr_core)?;
    let reference = bandgap::devices(record, &core)?;
    let amplifier = error_amplifier::devices(record)?;
    let pass = pass_device::devices(record)?;
    let strings = divider::devices(record)?;
    let miller = compensation::devices(record)?;
    let output = output_capacitor::devices(record)?;
    let paths = transient_path::devices(record)?;
    let control = enable::devices();

    let mut top = Schematic::new("ldo12", "Capless 1.2 V regulator, VIN 2.2 V to 2.7 V, 0 to 10 mA", &PORTS);
    top.instance("enable", &control, &["VIN", "VSS", "EN", "DISABLE", "READY", "G"]);
    top.instance("bandgap", &reference, &["VIN", "VSS", "EN", "DISABLE", "VREF", "MIRROR", "CASCODE", "BIAS", "CASCODE_N", "READY"]);
    top.instance("error_amplifier", &amplifier, &["VIN", "VSS", "DISABLE", "VREF", "FB", "G", "MIRROR", "CASCODE", "CASCODE_N", "BOOST"]);
    top.instance("pass_device", &pass, &["VIN", "G", "VOUT"]);
    top.instance("divider", &strings, &["SENSE", "FB", "VSS"]);
    top.instance("compensation", &miller, &["G", "VOUT"]);
    top.instance("output_capacitor", &output, &["VOUT", "VSS"]);
    top.instance("transient_path", &paths, &["VIN", "VSS", "EN", "DISABLE", "VOUT", "G", "MIRROR", "CASCODE", "BIAS", "CASCODE_N", "BOOST"]);
    let ldo12 = top.finish();
    Ok(vec![core, reference, amplifier, pass, strings, miller, output, paths, control, ldo12])
}
