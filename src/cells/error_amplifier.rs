// ----------------------------------------------------------------------------
// cells/error_amplifier.rs    Two-stage amplifier driving the pass gate
// ----------------------------------------------------------------------------

use super::{fixed, Fields, Schematic, NMOS, PMOS};
use crate::devices::DeviceList;
use crate::record::{Record, RecordError};

pub const PORTS: [&str; 11] = ["VIN", "VSS", "DISABLE", "READY", "VREF", "FB", "G", "MIRROR", "CASCODE", "CASCODE_N", "BOOST"];

pub fn devices(record: &Record) -> Result<DeviceList, RecordError> {
    let fields = Fields::of(record, "error_amplifier")?;
    let bandgap = Fields::of(record, "bandgap")?;
    let load = fields.device("load_unit")?;
    let mut cell = Schematic::new("error_amplifier", "Two-stage error amplifier with cascoded output and start-up boost", &PORTS);

    // Stage 1: pmos pair on diode loads
    cell.mos("tail", fields.device("tail")?, "tail", "MIRROR", "VIN", "VIN");
    cell.mos("input_reference", fields.device("input")?, "stage_reference", "VREF", "tail", "VIN");
    cell.mos("input_feedback", fields.device("input")?, "stage_feedback", "FB", "tail", "VIN");
    for index in 1..=fields.count("load_units")? {
        cell.mos(&format!("load_reference_{index}"), load, "stage_reference", "stage_reference", "VSS", "VSS");
        cell.mos(&format!("load_feedback_{index}"), load, "stage_feedback", "stage_feedback", "VSS", "VSS");
    }

    // Stage 2: mirrored currents into G
    for index in 1..=fields.count("output_units")? {
        cell.mos(&format!("output_reference_{index}"), load, "top_diode", "stage_reference", "VSS", "VSS");
        cell.mos(&format!("output_feedback_{index}"), load, "output_sink", "stage_feedback", "VSS", "VSS");
    }
    cell.mos("output_cascode", fields.device("output_cascode")?, "G", "CASCODE_N", "output_sink", "VSS");
    cell.mos("top_diode", fields.device("top_mirror")?, "top_diode", "top_diode", "VIN", "VIN");
    cell.mos("top_mirror", fields.device("top_mirror")?, "top_source", "top_diode", "VIN", "VIN");
    cell.mos("top_cascode", fields.device("top_cascode")?, "G", "CASCODE", "top_source", "VIN");

    // Start-up boost while the reference side of stage 1 is starved
    cell.mos("boost_source", bandgap.device("path_bias")?, "BOOST", "MIRROR", "VIN", "VIN");
    cell.mos("boost_compare", load, "BOOST", "stage_reference", "VSS", "VSS");
    cell.mos("boost_switch", &fixed(NMOS, "2u", "0.45u", 1), "G", "BOOST", "boost_drain", "VSS");
    cell.mos("boost", fields.device("boost")?, "boost_drain", "stage_feedback", "VSS", "VSS");
    cell.mos("off_boost", &fixed(NMOS, "1u", "0.45u", 1), "BOOST", "DISABLE", "VSS", "VSS");

    // The boost waits for READY, or it would pull G past the hold while VIN
    // ramps with EN tied to it.
    cell.mos("wait_p", &fixed(PMOS, "0.5u", "0.4u", 1), "waiting", "READY", "VIN", "VIN");
    cell.mos("wait_n", &fixed(NMOS, "0.3u", "0.45u", 1), "waiting", "READY", "VSS", "VSS");
    cell.mos("wait_boost", &fixed(NMOS, "1u", "0.45u", 1), "BOOST", "waiting", "VSS", "VSS");
    Ok(cell.finish())
}
