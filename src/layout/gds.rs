// ----------------------------------------------------------------------------
// layout/gds.rs    GDS writer for generated cells
// ----------------------------------------------------------------------------

use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use crate::layout::geometry::{Cell, Rect};

fn point(x: i64, y: i64) -> Result<GdsPoint, String> {
    let convert = |value: i64| i32::try_from(value).map_err(|_| format!("coordinate {value} nm does not fit GDS"));
    Ok(GdsPoint::new(convert(x)?, convert(y)?))
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> Result<GdsElement, String> {
    let xy = vec![
        point(rect.x0, rect.y0)?,
        point(rect.x1, rect.y0)?,
        point(rect.x1, rect.y1)?,
        point(rect.x0, rect.y1)?,
        point(rect.x0, rect.y0)?,
    ];
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }))
}

/// The cell with every shape, pin and label, and the device cells it places.
pub fn library(cell: &Cell, devices: &GdsLibrary) -> Result<GdsLibrary, String> {
    let mut top = GdsStruct::new(cell.name.clone());
    for (layer, rect) in &cell.shapes {
        if rect.width() <= 0 || rect.height() <= 0 {
            return Err(format!("{}: empty shape on {}/{} at {rect:?}", cell.name, layer.number, layer.datatype));
        }
        top.elems.push(boundary(layer.number, layer.datatype, rect)?);
    }
    for label in &cell.labels {
        let pin = label.metal.pin();
        top.elems.push(boundary(pin.number, pin.datatype, &label.rect)?);
        let text = label.metal.text();
        let (x, y) = label.rect.centre();
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string:   label.text.clone(),
            layer:    text.number,
            texttype: text.datatype,
            xy:       point(x, y)?,
            ..Default::default()
        }));
    }
    for instance in &cell.instances {
        if !devices.structs.iter().any(|structure| structure.name == instance.cell) {
            return Err(format!("{}: no device cell {}", cell.name, instance.cell));
        }
        let strans = instance.mirrored.then(|| GdsStrans { reflected: true, ..Default::default() });
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: instance.cell.clone(),
            xy:   point(instance.x, instance.y)?,
            strans,
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(cell.name.clone());
    library.units = GdsUnits::new(0.001, 1e-9);
    library.structs = devices.structs.iter().filter(|structure| structure.name != cell.name).cloned().collect();
    library.structs.push(top);
    Ok(library)
}

pub fn write(cell: &Cell, devices: &GdsLibrary, path: &Path) -> Result<(), String> {
    library(cell, devices)?.save(path).map_err(|error| format!("cannot write {}: {error:?}", path.display()))
}
