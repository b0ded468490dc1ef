// Filler

use crate::layout::{Cell, CellClass};
use crate::Error;

/// FILL: one site of rails, wells, pSD and thick oxide, which keeps TGO.e and NW.b across gaps.
pub fn fill(_drive: u32, _stack: bool) -> Result<Cell, Error> {
    let mut cell = Cell::frame("FILL", 1, CellClass::Spacer);
    cell.supply_pins();
    Ok(cell)
}
