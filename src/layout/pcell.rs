// ----------------------------------------------------------------------------
// layout/pcell.rs    Bridge to the SG13_dev PCells through KLayout
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::env;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use serde::Deserialize;
use serde_json::json;

use crate::devices::{DeviceList, Kind};
use crate::layout::geometry::Rect;
use crate::layout::rules::Layer;

#[derive(Clone, Debug)]
pub struct Terminal {
    pub name:  String,
    pub layer: Layer,
    pub rect:  Rect,
}

#[derive(Clone, Debug)]
pub struct DeviceCell {
    pub name:      String,
    pub bbox:      Rect,
    pub terminals: Vec<Terminal>,
    pub active:    Option<Rect>,
}

impl DeviceCell {
    pub fn terminal(&self, name: &str) -> Result<&Terminal, String> {
        self.terminals.iter().find(|terminal| terminal.name == name)
            .ok_or_else(|| format!("device cell {} has no terminal {name}", self.name))
    }
}

pub struct DeviceCells {
    pub cells:   BTreeMap<String, DeviceCell>,
    pub library: gds21::GdsLibrary,
}

#[derive(Deserialize)]
struct TerminalsFile {
    dbu_um: f64,
    cells:  BTreeMap<String, CellRecord>,
}

#[derive(Deserialize)]
struct CellRecord {
    bbox:      [i64; 4],
    terminals: Vec<TerminalRecord>,
    active:    Option<[i64; 4]>,
}

#[derive(Deserialize)]
struct TerminalRecord {
    name:  String,
    layer: [i16; 2],
    rect:  [i64; 4],
}

fn kit_klayout() -> PathBuf {
    let root = env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    Path::new(&root).join("ihp-sg13g2/libs.tech/klayout")
}

/// Draws one cell for each distinct device of the list and reads back its terminals.
pub fn draw(list: &DeviceList, script: &Path, folder: &Path) -> Result<DeviceCells, String> {
    let kinds: Vec<Kind> = list.devices.iter().map(|device| device.kind.clone()).collect();
    draw_kinds(&list.cell, &kinds, script, folder)
}

/// Draws one cell for each distinct kind, in files named after `name`.
pub fn draw_kinds(name: &str, kinds: &[Kind], script: &Path, folder: &Path) -> Result<DeviceCells, String> {
    fs::create_dir_all(folder).map_err(|error| format!("cannot create {}: {error}", folder.display()))?;
    let mut variants = BTreeMap::new();
    for kind in kinds {
        if let Kind::Cell { name: cell, .. } = kind {
            return Err(format!("{name}: cell {cell} is no PCell"));
        }
        variants.entry(kind.variant()).or_insert_with(|| json!({
            "name":   kind.variant(),
            "pcell":  kind.pcell(),
            "params": kind.pcell_parameters(),
        }));
    }
    let devices_path   = folder.join(format!("{name}.devices.json"));
    let gds_path       = folder.join(format!("{name}.devices.gds"));
    let terminals_path = folder.join(format!("{name}.terminals.json"));
    let body = json!({ "devices": variants.values().collect::<Vec<_>>() });
    fs::write(&devices_path, serde_json::to_string_pretty(&body).map_err(|error| error.to_string())?)
        .map_err(|error| format!("cannot write {}: {error}", devices_path.display()))?;
    for stale in [&gds_path, &terminals_path] {
        if stale.exists() {
            fs::remove_file(stale).map_err(|error| format!("cannot remove {}: {error}", stale.display()))?;
        }
    }

    // The kit's PCell library writes a preprocessed module under a fixed
    // name in the temporary folder, and two klayout runs at once removed
    // each other's copy, so each run gets a temporary folder of its own.
    let scratch = folder.join(format!("{name}.tmp"));
    fs::create_dir_all(&scratch).map_err(|error| format!("cannot make {}: {error}", scratch.display()))?;
    let output = Command::new("klayout")
        .env("KLAYOUT_PATH", kit_klayout())
        .env("TMPDIR", &scratch)
        .arg("-zz")
        .arg("-r").arg(script)
        .arg("-rd").arg(format!("devices={}", devices_path.display()))
        .arg("-rd").arg(format!("gds={}", gds_path.display()))
        .arg("-rd").arg(format!("terminals={}", terminals_path.display()))
        .output()
        .map_err(|error| format!("cannot run klayout: {error}"))?;
    if !output.status.success() {
        return Err(format!("klayout {} failed: {}{}", script.display(),
            String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr)));
    }
    read(&terminals_path, &gds_path)
}

pub fn read(terminals_path: &Path, gds_path: &Path) -> Result<DeviceCells, String> {
    let cells = read_terminals(terminals_path)?;
    let library = gds21::GdsLibrary::load(gds_path)
        .map_err(|error| format!("cannot read {}: {error:?}", gds_path.display()))?;
    for name in cells.keys() {
        if !library.structs.iter().any(|structure| &structure.name == name) {
            return Err(format!("{} has no cell {name}", gds_path.display()));
        }
    }
    Ok(DeviceCells { cells, library })
}

pub fn read_terminals(terminals_path: &Path) -> Result<BTreeMap<String, DeviceCell>, String> {
    let text = fs::read_to_string(terminals_path)
        .map_err(|error| format!("cannot read {}: {error}", terminals_path.display()))?;
    let file: TerminalsFile = serde_json::from_str(&text)
        .map_err(|error| format!("{} is not a terminal list: {error}", terminals_path.display()))?;
    if (file.dbu_um - 0.001).abs() > 1e-12 {
        return Err(format!("{}: database unit {} um, expected 0.001", terminals_path.display(), file.dbu_um));
    }
    let mut cells = BTreeMap::new();
    for (name, record) in file.cells {
        let [x0, y0, x1, y1] = record.bbox;
        let terminals = record.terminals.into_iter().map(|terminal| {
            let [a, b, c, d] = terminal.rect;
            Terminal {
                name:  terminal.name,
                layer: Layer { number: terminal.layer[0], datatype: terminal.layer[1] },
                rect:  Rect::new(a, b, c, d),
            }
        }).collect();
        let active = record.active.map(|[a, b, c, d]| Rect::new(a, b, c, d));
        cells.insert(name.clone(), DeviceCell { name, bbox: Rect::new(x0, y0, x1, y1), terminals, active });
    }
    Ok(cells)
}
