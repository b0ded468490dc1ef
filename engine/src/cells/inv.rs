// Inverter

use super::{cell_name, draw_routed};
use crate::layout::{Cell, CellClass, Direction, PinUse};
use crate::symbolic::{column, contact, gate, Slot};
use crate::Error;

/// INV_S1: each device two in series, Wn 1.00 um and Wp 2.00 um, L 0.45 um.
pub fn inv(drive: u32, stack: bool) -> Result<Cell, Error> {
    let columns = vec![
        column(contact("VSS"), contact("VDD")),
        column(gate("A"), gate("A")),
        column(Slot::Middle, Slot::Middle),
        column(gate("A"), gate("A")),
        column(contact("Y"), contact("Y")),
    ];
    let mut cell = draw_routed(&cell_name("INV", drive, stack), CellClass::Core, columns, &["VSS", "VDD", "A", "Y"], &["A", "Y"])?;
    cell.pin("A", Direction::Input, PinUse::Signal);
    cell.pin("Y", Direction::Output, PinUse::Signal);
    cell.supply_pins();
    Ok(cell)
}
