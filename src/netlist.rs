// ----------------------------------------------------------------------------
// netlist.rs    SPICE writer for device lists
// ----------------------------------------------------------------------------

use crate::devices::{Device, DeviceList, Kind};

/// Terminal order of each kit model or cell, as its subcircuit declares it.
fn terminal_order(kind: &Kind) -> Vec<&str> {
    match kind {
        Kind::Npn { .. }         => vec!["C", "B", "E", "BN"],
        Kind::Rppd { .. }        => vec!["1", "2", "BN"],
        Kind::Mos { .. }         => vec!["D", "G", "S", "B"],
        Kind::Mim { .. }         => vec!["PLUS", "MINUS"],
        Kind::Cell { ports, .. } => ports.iter().map(String::as_str).collect(),
    }
}

pub fn subcircuit(list: &DeviceList) -> Result<String, String> {
    let mut text = String::new();
    text.push_str(&format!("* {}    {}\n", list.cell, list.about));
    text.push_str(&format!(".subckt {} {}\n", list.cell, list.ports.join(" ")));
    let width = list.devices.iter().map(|device| device.name.len()).max().unwrap_or(0);

    // A dummy with every terminal on one net carries nothing, and LVS drops
    // it from both views. The netlist leaves it out, because ngspice's first
    // Newton step met a singular matrix at the inner nodes of such an
    // npn13G2 and the gmin stepping after it took minutes.
    for device in list.devices.iter().filter(|device| !shorted(device)) {
        let mut nets = Vec::new();
        for terminal in terminal_order(&device.kind) {
            let net = device.net(terminal)
                .ok_or_else(|| format!("{}: terminal {terminal} is not connected", device.name))?;
            nets.push(net.to_string());
        }
        let (model, parameters) = device.kind.spice();
        let parameters: Vec<String> = parameters.iter().map(|(key, value)| format!("{key}={value}")).collect();
        let line = format!("{:width$} {} {} {}", device.name, nets.join(" "), model, parameters.join(" "));
        text.push_str(line.trim_end());
        text.push('\n');
    }
    text.push_str(&format!(".ends {}\n", list.cell));
    Ok(text)
}

/// True for a device whose terminals all sit on one net
fn shorted(device: &Device) -> bool {
    device.terminals.len() > 1 && device.terminals.iter().all(|(_, net)| *net == device.terminals[0].1)
}

pub fn file(list: &DeviceList) -> Result<String, String> {
    hierarchy(&list.cell, std::slice::from_ref(list))
}

/// Every cell of a hierarchy, leaf cells first, in one netlist file.
pub fn hierarchy(top: &str, lists: &[DeviceList]) -> Result<String, String> {
    let mut text = format!("* {top} netlist written by kaldo generate\n");
    for list in lists {
        text.push_str(&subcircuit(list)?);
    }
    text.push_str(".end\n");
    Ok(text)
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::bgr_core;
    use crate::devices::{Device, Slot};
    use crate::record::{Record, Size};

    fn list() -> DeviceList {
        let record = Record::parse("designs/ldo12.toml", include_str!("../designs/ldo12.toml")).expect("record");
        bgr_core::devices(&record.bgr_core).expect("devices")
    }

    fn instance_parameters(line: &str) -> Vec<(String, String)> {
        line.split_whitespace()
            .filter_map(|word| word.split_once('=').map(|(key, value)| (key.to_string(), value.to_string())))
            .collect()
    }

    #[test]
    fn netlist_sizes_equal_device_list_sizes() {
        let mut list = list();
        list.devices.push(Device {
            name:      "xm_probe".to_string(),
            kind:      Kind::Mos {
                model:    "sg13_hv_pmos".to_string(),
                fingers:  5,
                finger_w: Size::parse("w", "0.37u").expect("size"),
                l:        Size::parse("l", "0.45u").expect("size"),
            },
            terminals: [("D", "A"), ("G", "B"), ("S", "VSS"), ("B", "VSS")].iter().map(|(name, net)| (name.to_string(), net.to_string())).collect(),
            slot:      Slot::Resistor { row: 0, column: 0 },
        });
        let text = subcircuit(&list).expect("netlist");
        for device in list.devices.iter().filter(|device| !shorted(device)) {
            let line = text.lines().find(|line| line.split_whitespace().next() == Some(device.name.as_str()))
                .unwrap_or_else(|| panic!("{} missing from the netlist", device.name));
            let written = instance_parameters(line);
            let value = |key: &str| written.iter().find(|(name, _)| name == key).map(|(_, value)| value.clone());
            match &device.kind {
                Kind::Mos { fingers, finger_w, .. } => {
                    let width = Size::parse("w", &value("w").expect("w")).expect("w on grid");
                    assert_eq!(width.nanometres, *fingers as i64 * finger_w.nanometres, "{}", device.name);
                    assert_eq!(value("ng"), Some(fingers.to_string()));
                }
                Kind::Rppd { w, l, .. } => {
                    assert_eq!(value("w"), Some(w.text.clone()));
                    assert_eq!(value("l"), Some(l.text.clone()));
                }
                Kind::Npn { nx, .. } => assert_eq!(value("Nx"), Some(nx.to_string())),
                Kind::Mim { w, l } => {
                    assert_eq!(value("w"), Some(w.spice()));
                    assert_eq!(value("l"), Some(l.spice()));
                }
                Kind::Cell { .. } => assert!(written.is_empty(), "{}", device.name),
            }
        }
    }

    #[test]
    fn repeated_devices_are_repeated_instances() {
        let text = subcircuit(&list()).expect("netlist");
        assert!(!text.lines().any(|line| line.split_whitespace().any(|word| word.starts_with("m="))));
        assert_eq!(text.lines().filter(|line| line.starts_with('x') && line.contains(" npn13G2 ")).count(), 216);
    }

    #[test]
    fn dummies_on_one_net_are_left_out_and_others_kept() {
        let list = list();
        let text = subcircuit(&list).expect("netlist");
        let shorted_count = list.devices.iter().filter(|device| shorted(device)).count();
        assert_eq!(shorted_count, 64 + 4, "npn13G2 ring and resistor row ends");
        assert!(!text.contains("_dummy"), "a dummy reached the netlist");
        let mut kept = list.clone();
        let dummy = kept.devices.iter_mut().find(|device| device.name == "xq_dummy1").expect("xq_dummy1");
        dummy.terminals[0].1 = "A".to_string();
        assert!(subcircuit(&kept).expect("netlist").lines().any(|line| line.starts_with("xq_dummy1 ")));
    }

    #[test]
    fn unconnected_terminal_fails() {
        let mut list = list();
        let device = list.devices.iter_mut().find(|device| !shorted(device)).expect("a connected device");
        device.terminals.retain(|(name, _)| name != "E");
        assert!(subcircuit(&list).is_err());
    }
}
