//! GDS writer

use std::path::Path;

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::Rect;

/// Fixed dates for repeatable bytes
fn fixed_dates() -> GdsDateTimes {
    let time = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|date| date.and_hms_opt(0, 0, 0)).expect("a valid date");
    GdsDateTimes { modified: time, accessed: time }
}

fn gds_i32(value: i64) -> Result<i32> {
    i32::try_from(value).map_err(|_| Error::Layout(format!("coordinate {} nm does not fit GDS", value)))
}

fn boundary(layer: (i16, i16), rect: &Rect) -> Result<GdsElement> {
    let corners = rect.corners();
    let mut xy = Vec::with_capacity(5);
    for point in corners.iter().chain(std::iter::once(&corners[0])) {
        xy.push(GdsPoint::new(gds_i32(point.x)?, gds_i32(point.y)?));
    }
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer: layer.0, datatype: layer.1, xy, ..Default::default() }))
}

/// Library of one structure
pub fn library(cell: &Cell) -> Result<GdsLibrary> {
    cell.check()?;
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_dates();
    for shape in &cell.shapes {
        structure.elems.push(boundary(shape.layer.gds, &shape.rect)?);
    }
    for pin in &cell.pins {
        let pin_layer = pin.layer.pin.expect("checked when the pin was made");
        structure.elems.push(boundary(pin_layer, &pin.rect)?);
        let at = pin.rect.label_point();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: pin_layer.0,
            texttype: pin_layer.1,
            xy: GdsPoint::new(gds_i32(at.x)?, gds_i32(at.y)?),
            ..Default::default()
        }));
    }
    for note in &cell.notes {
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: note.text.clone(),
            layer: note.layer.gds.0,
            texttype: note.layer.gds.1,
            xy: GdsPoint::new(gds_i32(note.at.x)?, gds_i32(note.at.y)?),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(cell.name.clone());
    library.dates = fixed_dates();
    // 1 nm database unit, 1 um user unit
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    Ok(library)
}

pub fn to_bytes(cell: &Cell) -> Result<Vec<u8>> {
    let library = library(cell)?;
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(|e| Error::Layout(format!("GDS of {}: {:?}", cell.name, e)))?;
    Ok(bytes)
}

pub fn read(path: &Path) -> Result<GdsLibrary> {
    GdsLibrary::load(path).map_err(|e| Error::File(path.display().to_string(), format!("{:?}", e)))
}
