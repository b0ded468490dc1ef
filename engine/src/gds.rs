// GDS writer

use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::geom::Rect;
use crate::layout::Cell;
use crate::tech::{self, Layer};
use crate::Error;

fn boundary(layer: Layer, rect: Rect) -> GdsElement {
    let corners = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    let xy = corners.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect();
    GdsElement::GdsBoundary(GdsBoundary { layer: layer.number, datatype: layer.datatype, xy, ..Default::default() })
}

/// The cell as a one-structure GDS library, in nm, with pin shapes and labels on Metal1.
/// Dates are fixed, so a cell drawn twice gives the same bytes.
pub fn library(cell: &Cell) -> GdsLibrary {
    let mut structure = GdsStruct::new(cell.name.clone());
    for shape in &cell.shapes {
        structure.elems.push(boundary(shape.layer, shape.rect));
    }
    for pin in &cell.pins {
        for rect in cell.metal(&pin.name) {
            structure.elems.push(boundary(tech::METAL1_PIN, rect));
        }
        if let Some((x, y)) = cell.label_point(&pin.name) {
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.name.clone(),
                layer: tech::METAL1_TEXT.number,
                texttype: tech::METAL1_TEXT.datatype,
                xy: GdsPoint::new(x as i32, y as i32),
                ..Default::default()
            }));
        }
    }

    let mut library = GdsLibrary::new(cell.name.clone());
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library.set_all_dates(&[100, 1, 1, 0, 0, 0]);
    library
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), Error> {
    library(cell).save(path).map_err(|error| Error::new(format!("{}: {error}", path.display())))
}
