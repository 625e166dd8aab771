// ----------------------------------------------------------------------------
// cells/mod.rs    Cells of the regulator, each with its device list
// ----------------------------------------------------------------------------

use crate::devices::{Device, DeviceList, Kind, Slot};
use crate::record::{MosSize, Record, RecordError, Section, Size};

pub mod bandgap;
pub mod bgr_core;
pub mod compensation;
pub mod divider;
pub mod enable;
pub mod error_amplifier;
pub mod ldo12;
pub mod output_capacitor;
pub mod pass_device;
pub mod transient_path;

// ============================================================================
// Record fields
// ============================================================================

/// One section of the record, read by field with the field's name in every error
pub struct Fields<'a> {
    name:    &'static str,
    section: &'a Section,
}

impl<'a> Fields<'a> {
    pub fn of(record: &'a Record, name: &'static str) -> Result<Fields<'a>, RecordError> {
        let section = record.sections.get(name).ok_or_else(|| missing(name, "section"))?;
        Ok(Fields { name, section })
    }

    pub fn device(&self, key: &str) -> Result<&'a MosSize, RecordError> {
        self.section.devices.get(key).ok_or_else(|| missing(&format!("{}.{key}", self.name), "device"))
    }

    pub fn count(&self, key: &str) -> Result<u32, RecordError> {
        let count = *self.section.counts.get(key).ok_or_else(|| missing(&format!("{}.{key}", self.name), "count"))?;
        if count == 0 {
            return Err(RecordError::Size { field: format!("{}.{key}", self.name), value: "0".to_string(), message: "must be 1 or more".to_string() });
        }
        Ok(count)
    }

    pub fn length(&self, key: &str) -> Result<&'a Size, RecordError> {
        self.section.lengths.get(key).ok_or_else(|| missing(&format!("{}.{key}", self.name), "length"))
    }
}

fn missing(field: &str, what: &str) -> RecordError {
    RecordError::Size { field: field.to_string(), value: String::new(), message: format!("the record has no such {what}") }
}

// ============================================================================
// Capacitor arrays
// ============================================================================

/// Equal cap_cmim units between two ports, counted and sized by one record section
pub fn capacitor_array(record: &Record, section: &'static str, about: &str, unit: &str, ports: [&str; 2]) -> Result<DeviceList, RecordError> {
    let fields = Fields::of(record, section)?;
    let side = fields.length("side")?;
    let mut cell = Schematic::new(section, about, &ports);
    for index in 1..=fields.count("units")? {
        cell.mim(&format!("{unit}_{index}"), side, ports[0], ports[1]);
    }
    Ok(cell.finish())
}

// ============================================================================
// Schematic builder
// ============================================================================

/// A cell's device list as it is written, one device at a time
pub struct Schematic {
    list: DeviceList,
}

/// A MOS device of fixed size, for bias lines, switches and logic
pub fn fixed(device: &str, w: &str, l: &str, ng: u32) -> MosSize {
    MosSize {
        device: device.to_string(),
        w:      Size::parse("fixed w", w).expect("fixed sizes are on the grid"),
        l:      Size::parse("fixed l", l).expect("fixed sizes are on the grid"),
        ng,
    }
}

pub const PMOS: &str = "sg13_hv_pmos";
pub const NMOS: &str = "sg13_hv_nmos";

impl Schematic {
    pub fn new(cell: &str, about: &str, ports: &[&str]) -> Schematic {
        Schematic {
            list: DeviceList {
                cell:    cell.to_string(),
                about:   about.to_string(),
                ports:   ports.iter().map(|port| port.to_string()).collect(),
                devices: Vec::new(),
            },
        }
    }

    fn push(&mut self, name: String, kind: Kind, terminals: &[(&str, &str)]) {
        self.list.devices.push(Device {
            name,
            kind,
            terminals: terminals.iter().map(|(terminal, net)| (terminal.to_string(), net.to_string())).collect(),
            slot:      Slot::Unplaced,
        });
    }

    /// A MOS device, drain, gate, source and bulk
    pub fn mos(&mut self, name: &str, size: &MosSize, drain: &str, gate: &str, source: &str, bulk: &str) {
        let kind = Kind::Mos {
            model:    size.device.clone(),
            fingers:  size.ng,
            finger_w: Size { text: crate::record::format_nanometres(size.w.nanometres / size.ng as i64), nanometres: size.w.nanometres / size.ng as i64 },
            l:        size.l.clone(),
        };
        self.push(format!("x{name}"), kind, &[("D", drain), ("G", gate), ("S", source), ("B", bulk)]);
    }

    /// An rppd unit between two nets, its bulk on VSS
    pub fn rppd(&mut self, name: &str, w: &Size, l: &Size, ps: &Size, first: &str, second: &str) {
        let kind = Kind::Rppd { w: w.clone(), l: l.clone(), ps: ps.clone() };
        self.push(format!("x{name}"), kind, &[("1", first), ("2", second), ("BN", "VSS")]);
    }

    /// A cap_cmim with its top plate first
    pub fn mim(&mut self, name: &str, side: &Size, top: &str, bottom: &str) {
        let kind = Kind::Mim { w: side.clone(), l: side.clone() };
        self.push(format!("x{name}"), kind, &[("PLUS", top), ("MINUS", bottom)]);
    }

    /// An npn13G2 unit
    pub fn npn(&mut self, name: &str, le: &Size, we: &Size, collector: &str, base: &str) {
        let kind = Kind::Npn { nx: 1, le: le.clone(), we: we.clone() };
        self.push(format!("x{name}"), kind, &[("C", collector), ("B", base), ("E", "VSS"), ("BN", "VSS")]);
    }

    /// An instance of another cell, its ports in the cell's order
    pub fn instance(&mut self, name: &str, cell: &DeviceList, nets: &[&str]) {
        let kind = Kind::Cell { name: cell.cell.clone(), ports: cell.ports.clone() };
        let terminals: Vec<(&str, &str)> = cell.ports.iter().map(String::as_str).zip(nets.iter().copied()).collect();
        assert_eq!(terminals.len(), cell.ports.len(), "{name} connects every port of {}", cell.cell);
        self.push(format!("x{name}"), kind, &terminals);
    }

    pub fn finish(self) -> DeviceList {
        self.list
    }
}
