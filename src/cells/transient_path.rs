// ----------------------------------------------------------------------------
// cells/transient_path.rs    Coupled paths on G and VOUT for fast edges
// ----------------------------------------------------------------------------

use super::{fixed, Fields, Schematic, NMOS, PMOS};
use crate::devices::DeviceList;
use crate::record::{Record, RecordError};

pub const PORTS: [&str; 8] = ["VIN", "VSS", "EN", "DISABLE", "VOUT", "G", "IBIAS", "BOOST"];

pub fn devices(record: &Record) -> Result<DeviceList, RecordError> {
    let fields = Fields::of(record, "transient_path")?;
    let bias_copy = Fields::of(record, "bandgap")?.device("path_bias")?;
    let coupling = fields.length("coupling_side")?;
    let small_p = fixed(PMOS, "1u", "1u", 1);
    let small_n = fixed(NMOS, "1u", "1u", 1);
    let switch_n = fixed(NMOS, "1u", "0.45u", 1);
    let mut cell = Schematic::new("transient_path", "Coupled sink on G while VOUT dips, pull-up and VOUT sink on release", &PORTS);

    // Bias lines from the bandgap's current
    let cascode_load = fixed(NMOS, "0.3u", "20u", 1);
    cell.mos("bias_diode", bias_copy, "IBIAS", "IBIAS", "VIN", "VIN");
    cell.mos("bias_feed", bias_copy, "bias", "IBIAS", "VIN", "VIN");
    cell.mos("bias_sink", &fixed(NMOS, "5u", "10u", 1), "bias", "bias", "VSS", "VSS");
    cell.mos("cascode_follower", &fixed(NMOS, "2u", "1u", 1), "VIN", "IBIAS", "cascode", "VSS");
    cell.mos("cascode_load_1", &cascode_load, "cascode", "EN", "cascode_load", "VSS");
    cell.mos("cascode_load_2", &cascode_load, "cascode_load", "EN", "VSS", "VSS");
    cell.mos("cascode_n_feed", bias_copy, "cascode_n", "IBIAS", "VIN", "VIN");
    cell.mos("cascode_n_diode", &fixed(NMOS, "1u", "10u", 1), "cascode_n", "cascode_n", "VSS", "VSS");

    // Dip: common-gate input, threshold load, output mirror on G
    cell.mim("dip_coupling", coupling, "VOUT", "dip_source");
    cell.mos("dip_input", fields.device("sink_input")?, "dip_detect", "cascode_n", "dip_source", "VSS");
    cell.mos("dip_bias", &fixed(NMOS, "5u", "10u", 1), "dip_source", "bias", "VSS", "VSS");
    cell.mos("dip_load", &fixed(PMOS, "30u", "10u", 6), "dip_detect", "IBIAS", "VIN", "VIN");
    cell.mos("dip_drive", &small_p, "dip_gate", "dip_detect", "VIN", "VIN");
    cell.mos("dip_diode", &small_n, "dip_gate", "dip_gate", "VSS", "VSS");
    cell.mos("gate_sink", fields.device("gate_sink")?, "G", "dip_gate", "VSS", "VSS");

    // Release: common-gate input, threshold load, pull-up on G, sink on VOUT
    cell.mim("release_coupling", coupling, "VOUT", "release_source");
    cell.mos("release_input", fields.device("release_input")?, "release_detect", "cascode", "release_source", "VIN");
    cell.mos("release_bias", bias_copy, "release_source", "IBIAS", "VIN", "VIN");
    cell.mos("release_load", &fixed(NMOS, "7.5u", "10u", 1), "release_detect", "bias", "VSS", "VSS");
    cell.mos("release_drive", &fixed(NMOS, "2u", "1u", 1), "release_gate", "release_detect", "VSS", "VSS");
    cell.mos("release_diode", &small_p, "release_gate", "release_gate", "VIN", "VIN");
    cell.mos("gate_source", fields.device("gate_source")?, "G", "release_gate", "VIN", "VIN");
    cell.mos("sink_feed", &small_p, "sink_gate", "release_gate", "VIN", "VIN");
    cell.mos("sink_diode", &fixed(NMOS, "1u", "0.45u", 1), "sink_gate", "sink_gate", "VSS", "VSS");
    cell.mos("output_sink", fields.device("output_sink")?, "VOUT", "sink_gate", "VSS", "VSS");

    // The dip path and the start-up boost clear the release detector, so the
    // two paths never act together and start-up does not trip the release.
    cell.mos("release_clear", &switch_n, "release_detect", "dip_gate", "VSS", "VSS");
    cell.mos("release_hold", &switch_n, "release_detect", "BOOST", "VSS", "VSS");

    // Power-down switches
    cell.mos("off_release", &switch_n, "release_detect", "DISABLE", "VSS", "VSS");
    cell.mos("off_dip", &fixed(PMOS, "1u", "0.4u", 1), "dip_detect", "EN", "VIN", "VIN");
    cell.mos("off_bias", &fixed(PMOS, "1u", "0.4u", 1), "IBIAS", "EN", "VIN", "VIN");
    cell.mos("off_bias_sink", &switch_n, "bias", "DISABLE", "VSS", "VSS");
    cell.mos("off_cascode_n", &switch_n, "cascode_n", "DISABLE", "VSS", "VSS");
    Ok(cell.finish())
}
