// Well and substrate tap

use crate::geom::Rect;
use crate::layout::{Cell, CellClass};
use crate::symbolic::contact_column;
use crate::tech::*;
use crate::template::*;
use crate::Error;

/// TAP: a P+ tie to VSS under the bottom rail and an N+ tie to VDD under the top rail.
pub fn tap(_drive: u32, _stack: bool) -> Result<Cell, Error> {
    let mut cell = Cell::frame("TAP", TAP_SITES, CellClass::WellTap);
    let width = cell.width();

    // P+ substrate tie, three contact columns, NW.f1 well clear of the NWell
    let ptie = Rect::new(SIDE_TO_ACTIV, SIDE_TO_ACTIV, width - SIDE_TO_ACTIV, SIDE_TO_ACTIV + 440);
    cell.add(ACTIV, ptie);
    cell.add(PSD, ptie.grow(PSD_OVER_PTIE));
    for column in 1..TAP_SITES {
        let strap = contact_column(&mut cell, column_x(column), ptie.y0, ptie.y1);
        cell.add_metal("VSS", Rect::new(strap.x0, 0, strap.x1, strap.y1));
    }

    // N+ well tie, 0.62 um inside the NWell at a row end (NW.e1), under the pSD band
    let band = ROW_HEIGHT - PSD_WIDTH;
    let top = (ROW_HEIGHT + NWELL_OVERHANG - NWELL_OVER_NTIE).min(band - PSD_TO_NTIE);
    let ntie = Rect::new(NWELL_OVER_NTIE, top - 740, width - NWELL_OVER_NTIE, top);
    cell.add(ACTIV, ntie);
    let strap = contact_column(&mut cell, width / 2, ntie.y0, ntie.y1);
    cell.add_metal("VDD", Rect::new(strap.x0, strap.y0, strap.x1, ROW_HEIGHT));

    // pSD along both sides, so that a neighbour's PFET gate keeps pSD.i1, and along the top
    // edge, so that the row above meets pSD over the whole width. Without the band, two TAPs
    // a few sites apart in mirrored rows leave a pSD neck under pSD.a at the shared edge.
    cell.add(PSD, Rect::new(0, WELL_EDGE, PSD_WIDTH, ROW_HEIGHT));
    cell.add(PSD, Rect::new(width - PSD_WIDTH, WELL_EDGE, width, ROW_HEIGHT));
    cell.add(PSD, Rect::new(0, band, width, ROW_HEIGHT));

    cell.supply_pins();
    Ok(cell)
}
