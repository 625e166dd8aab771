// ----------------------------------------------------------------------------
// cells/error_amplifier.rs    Two-stage amplifier driving the pass gate
// ----------------------------------------------------------------------------

use super::{fixed, Fields, Schematic, NMOS, PMOS};
use crate::devices::DeviceList;
use crate::record::{Record, RecordError};

pub const PORTS: [&str; 10] = ["VIN", "VSS", "EN", "DISABLE", "READY", "VREF", "FB", "G", "IBIAS", "BOOST"];

pub fn devices(record: &Record) -> Result<DeviceList, RecordError> {
    let fields = Fields::of(record, "error_amplifier")?;
    let bandgap = Fields::of(record, "bandgap")?;
    let load = fields.device("load_unit")?;
    let mut cell = Schematic::new("error_amplifier", "Two-stage error amplifier with cascoded output and start-up boost", &PORTS);

    // Bias lines from the bandgap's current
    let bias_copy = bandgap.device("path_bias")?;
    let cascode_load = fixed(NMOS, "0.3u", "20u", 1);
    cell.mos("bias_diode", bias_copy, "IBIAS", "IBIAS", "VIN", "VIN");
    cell.mos("cascode_follower", &fixed(NMOS, "2u", "1u", 1), "VIN", "IBIAS", "cascode", "VSS");
    cell.mos("cascode_load_1", &cascode_load, "cascode", "EN", "cascode_load", "VSS");
    cell.mos("cascode_load_2", &cascode_load, "cascode_load", "EN", "VSS", "VSS");
    cell.mos("cascode_n_feed", bias_copy, "cascode_n", "IBIAS", "VIN", "VIN");
    cell.mos("cascode_n_diode", &fixed(NMOS, "1u", "10u", 1), "cascode_n", "cascode_n", "VSS", "VSS");

    // Stage 1: pmos pair on diode loads
    cell.mos("tail", fields.device("tail")?, "tail", "IBIAS", "VIN", "VIN");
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
    cell.mos("output_cascode", fields.device("output_cascode")?, "G", "cascode_n", "output_sink", "VSS");
    cell.mos("top_diode", fields.device("top_mirror")?, "top_diode", "top_diode", "VIN", "VIN");
    cell.mos("top_mirror", fields.device("top_mirror")?, "top_source", "top_diode", "VIN", "VIN");
    cell.mos("top_cascode", fields.device("top_cascode")?, "G", "cascode", "top_source", "VIN");

    // Start-up boost while the reference side of stage 1 is starved
    cell.mos("boost_source", bias_copy, "BOOST", "IBIAS", "VIN", "VIN");
    cell.mos("boost_compare", load, "BOOST", "stage_reference", "VSS", "VSS");
    cell.mos("boost_switch", &fixed(NMOS, "2u", "0.45u", 1), "G", "BOOST", "boost_drain", "VSS");
    cell.mos("boost", fields.device("boost")?, "boost_drain", "stage_feedback", "VSS", "VSS");
    cell.mos("off_boost", &fixed(NMOS, "1u", "0.45u", 1), "BOOST", "DISABLE", "VSS", "VSS");
    cell.mos("off_bias", &fixed(PMOS, "1u", "0.4u", 1), "IBIAS", "EN", "VIN", "VIN");
    cell.mos("off_cascode_n", &fixed(NMOS, "1u", "0.45u", 1), "cascode_n", "DISABLE", "VSS", "VSS");

    // The boost waits for READY, or it would pull G past the hold while VIN
    // ramps with EN tied to it.
    cell.mos("wait_p", &fixed(PMOS, "0.5u", "0.4u", 1), "waiting", "READY", "VIN", "VIN");
    cell.mos("wait_n", &fixed(NMOS, "0.3u", "0.45u", 1), "waiting", "READY", "VSS", "VSS");
    cell.mos("wait_boost", &fixed(NMOS, "1u", "0.45u", 1), "BOOST", "waiting", "VSS", "VSS");
    Ok(cell.finish())
}
