//! The GDS writer, over the crate gds21. Units: 1 nm database unit, 1 um user unit. Dates are
//! fixed so that the same description gives the same bytes.

use std::path::Path;

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::Rect;

fn fixed_dates() -> GdsDateTimes {
    let t = chrono::NaiveDate::from_ymd_opt(2000, 1, 1).and_then(|d| d.and_hms_opt(0, 0, 0)).expect("a valid date");
    GdsDateTimes { modified: t, accessed: t }
}

fn gds_i32(v: i64) -> Result<i32> {
    i32::try_from(v).map_err(|_| Error::Layout(format!("coordinate {} nm does not fit GDS", v)))
}

fn boundary(layer: (i16, i16), r: &Rect) -> Result<GdsElement> {
    let mut xy = Vec::with_capacity(5);
    for p in r.corners().iter().chain(std::iter::once(&r.corners()[0])) {
        xy.push(GdsPoint::new(gds_i32(p.x)?, gds_i32(p.y)?));
    }
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer: layer.0, datatype: layer.1, xy, ..Default::default() }))
}

/// The GDS library holding the cell as its one (top) structure.
pub fn library(cell: &Cell) -> Result<GdsLibrary> {
    cell.check()?;
    let mut st = GdsStruct::new(cell.name.clone());
    st.dates = fixed_dates();
    for s in &cell.shapes {
        st.elems.push(boundary(s.layer.gds, &s.rect)?);
    }
    for p in &cell.pins {
        let pl = p.layer.pin.expect("checked when the pin was made");
        st.elems.push(boundary(pl, &p.rect)?);
        let c = p.rect.center();
        st.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: p.name.clone(),
            layer: pl.0,
            texttype: pl.1,
            xy: GdsPoint::new(gds_i32(c.x)?, gds_i32(c.y)?),
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new(cell.name.clone());
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(st);
    Ok(lib)
}

/// The GDS stream of the cell.
pub fn to_bytes(cell: &Cell) -> Result<Vec<u8>> {
    let lib = library(cell)?;
    let mut bytes = Vec::new();
    lib.write(&mut bytes).map_err(|e| Error::Layout(format!("GDS of {}: {:?}", cell.name, e)))?;
    Ok(bytes)
}

/// Reads a GDS file back (for tests and checks).
pub fn read(path: &Path) -> Result<GdsLibrary> {
    GdsLibrary::load(path).map_err(|e| Error::File(path.display().to_string(), format!("{:?}", e)))
}
