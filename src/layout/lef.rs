// ----------------------------------------------------------------------------
// layout/lef.rs    LEF abstract of a generated cell
// ----------------------------------------------------------------------------

use std::fs;
use std::path::Path;

use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::layout::geometry::{Cell, Rect};
use crate::layout::rules::Metal;

fn microns(nanometres: i64) -> LefDecimal {
    LefDecimal::new(nanometres, 3).normalize()
}

fn rectangle(rect: &Rect, origin: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint { x: microns(rect.x0 - origin.x0), y: microns(rect.y0 - origin.y0) },
        LefPoint { x: microns(rect.x1 - origin.x0), y: microns(rect.y1 - origin.y0) },
    ))
}

/// Ports on their labelled metal, and each of `blocked` over the whole cell.
pub fn abstract_view(cell: &Cell, ports: &[String], ground: &[&str], blocked: &[Metal]) -> Result<LefLibrary, String> {
    let boundary = cell.boundary.ok_or_else(|| format!("{} has no boundary", cell.name))?;
    let mut view = LefMacro::new(cell.name.clone());
    view.class  = Some(LefMacroClass::Block { tp: None });
    view.origin = Some(LefPoint { x: microns(0), y: microns(0) });
    view.size   = Some((microns(boundary.width()), microns(boundary.height())));

    for name in ports.iter().map(String::as_str) {
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for label in cell.labels.iter().filter(|label| label.text == name) {
            layers.push(LefLayerGeometries {
                layer_name: label.metal.lef_name().to_string(),
                geometries: vec![rectangle(&label.rect, &boundary)],
                ..Default::default()
            });
        }
        if layers.is_empty() {
            return Err(format!("{}: port {name} has no label", cell.name));
        }
        let is_ground = ground.contains(&name);
        view.pins.push(LefPin {
            name:      name.to_string(),
            ports:     vec![LefPort { class: None, layers }],
            direction: Some(LefPinDirection::Inout),
            use_:      Some(if is_ground { LefPinUse::Ground } else { LefPinUse::Analog }),
            ..Default::default()
        });
    }
    for metal in blocked {
        view.obs.push(LefLayerGeometries {
            layer_name: metal.lef_name().to_string(),
            geometries: vec![rectangle(&boundary, &boundary)],
            ..Default::default()
        });
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(view);
    Ok(library)
}

/// Writes the abstract with a first line that names its generator and its record.
pub fn write(cell: &Cell, ports: &[String], ground: &[&str], blocked: &[Metal], record: &Path, path: &Path) -> Result<(), String> {
    let text = abstract_view(cell, ports, ground, blocked)?.to_string().map_err(|error| format!("cannot write the {} abstract: {error:?}", cell.name))?;
    let header = format!("# {}.lef    Abstract of {}, written by kaldo generate from {}; not to be edited\n", cell.name, cell.name, record.display());
    fs::write(path, header + &text).map_err(|error| format!("cannot write {}: {error}", path.display()))
}
