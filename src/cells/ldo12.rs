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
    top.instance("bandgap", &reference, &["VIN", "VSS", "EN", "VREF", "IBIAS_AMPLIFIER", "IBIAS_PATHS", "READY"]);
    top.instance("error_amplifier", &amplifier, &["VIN", "VSS", "EN", "DISABLE", "READY", "VREF", "FB", "G", "IBIAS_AMPLIFIER", "BOOST"]);
    top.instance("pass_device", &pass, &["VIN", "G", "VOUT"]);
    top.instance("divider", &strings, &["SENSE", "FB", "VSS"]);
    top.instance("compensation", &miller, &["G", "VOUT"]);
    top.instance("output_capacitor", &output, &["VOUT", "VSS"]);
    top.instance("transient_path", &paths, &["VIN", "VSS", "EN", "DISABLE", "VOUT", "G", "IBIAS_PATHS", "BOOST"]);
    let ldo12 = top.finish();
    Ok(vec![core, reference, amplifier, pass, strings, miller, output, paths, control, ldo12])
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::Kind;
    use crate::netlist;
    use std::collections::BTreeMap;

    const RECORD: &str = include_str!("../../designs/ldo12.toml");

    fn cells() -> Vec<DeviceList> {
        hierarchy(&Record::parse("designs/ldo12.toml", RECORD).expect("record")).expect("hierarchy")
    }

    fn error_of(text: &str) -> String {
        let record = match Record::parse("garbled.toml", text) {
            Ok(record) => record,
            Err(error) => return error.to_string(),
        };
        hierarchy(&record).expect_err("a garbled record must fail").to_string()
    }

    #[test]
    fn every_port_of_every_cell_reaches_a_device() {
        for cell in cells() {
            for port in &cell.ports {
                let used = cell.devices.iter().any(|device| device.terminals.iter().any(|(_, net)| net == port));
                assert!(used, "{}: port {port} reaches no device", cell.cell);
            }
        }
    }

    #[test]
    fn every_inner_net_joins_two_terminals() {
        for cell in cells() {
            let mut degree: BTreeMap<&str, usize> = BTreeMap::new();
            for device in &cell.devices {
                for (_, net) in &device.terminals {
                    *degree.entry(net.as_str()).or_insert(0) += 1;
                }
            }
            for (net, count) in degree {
                if !cell.ports.iter().any(|port| port == net) {
                    assert!(count >= 2, "{}: net {net} reaches one terminal only", cell.cell);
                }
            }
        }
    }

    #[test]
    fn instances_connect_every_port_of_their_cell() {
        let cells = cells();
        for cell in &cells {
            for device in &cell.devices {
                if let Kind::Cell { name, ports } = &device.kind {
                    let inner = cells.iter().find(|other| &other.cell == name).expect("instanced cell is in the hierarchy");
                    assert_eq!(ports, &inner.ports, "{}: {}", cell.cell, device.name);
                    assert_eq!(device.terminals.len(), ports.len(), "{}: {}", cell.cell, device.name);
                }
            }
        }
    }

    #[test]
    fn every_mos_finger_is_on_the_grid_and_every_width_is_fingers_times_finger() {
        for cell in cells() {
            let text = netlist::subcircuit(&cell).expect("netlist");
            for device in &cell.devices {
                if let Kind::Mos { fingers, finger_w, l, .. } = &device.kind {
                    assert!(finger_w.nanometres % 10 == 0 && finger_w.nanometres >= 300, "{}: finger {}", device.name, finger_w.text);
                    assert!(l.nanometres % 10 == 0 && l.nanometres >= 400, "{}: length {}", device.name, l.text);
                    let line = text
                        .lines()
                        .find(|line| line.split_whitespace().next() == Some(device.name.as_str()))
                        .unwrap_or_else(|| panic!("{} missing from the netlist", device.name));
                    let width = line.split_whitespace().find_map(|word| word.strip_prefix("w=")).expect("w");
                    let width = crate::record::Size::parse("w", width).expect("w on the grid");
                    assert_eq!(width.nanometres, *fingers as i64 * finger_w.nanometres, "{}", device.name);
                }
            }
        }
    }

    #[test]
    fn record_sizes_reach_the_netlist_unchanged() {
        let record = Record::parse("designs/ldo12.toml", RECORD).expect("record");
        let text = netlist::hierarchy("ldo12", &cells()).expect("netlist");
        let pass = &record.sections["pass_device"].devices["pass"];
        assert!(text.contains(&format!("sg13_hv_pmos w={} l={} ng={}", pass.w.text, pass.l.spice(), pass.ng)), "pass device");
        let input = &record.sections["bandgap"].devices["amplifier_input"];
        assert_eq!(text.matches(&format!("sg13_hv_pmos w={} l={} ng={}", input.w.text, input.l.spice(), input.ng)).count(), 2);
    }

    #[test]
    fn no_own_subcircuit_is_multiplied() {
        let text = netlist::hierarchy("ldo12", &cells()).expect("netlist");
        assert!(!text.split_whitespace().any(|word| word.to_lowercase().starts_with("m=")));
    }

    #[test]
    fn a_missing_device_fails_naming_its_field() {
        let text = RECORD.lines().filter(|line| !line.starts_with("gate_sink ")).collect::<Vec<_>>().join("\n");
        let error = error_of(&text);
        assert!(error.contains("transient_path.gate_sink"), "{error}");
    }

    #[test]
    fn a_missing_count_fails_naming_its_field() {
        let text = RECORD.lines().filter(|line| !line.starts_with("string_units ")).collect::<Vec<_>>().join("\n");
        let error = error_of(&text);
        assert!(error.contains("divider.string_units"), "{error}");
    }

    #[test]
    fn a_zero_count_fails_naming_its_field() {
        let text = RECORD.replace("units            = 14", "units            = 0");
        let error = error_of(&text);
        assert!(error.contains("output_capacitor.units"), "{error}");
    }

    #[test]
    fn a_garbled_size_fails_naming_its_field() {
        let text = RECORD.replace("side             = \"70u\"", "side             = \"seventy\"");
        let error = error_of(&text);
        assert!(error.contains("output_capacitor.side"), "{error}");
    }
}
