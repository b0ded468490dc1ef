// Transmission-gate multiplexer

use super::{cell_name, draw_routed};
use crate::layout::{Cell, CellClass, Direction, PinUse};
use crate::symbolic::{column, contact, gate, Slot};
use crate::Error;

/// TGMUX_S1: two stacked transmission gates onto Y, A while S is high and SN low, B while
/// S is low. Every gate column is split, and S and SN cross each other and Y, so the router
/// must jump them on Metal2. The cell is drawn as the template's Metal2 probe and is not in
/// the library.
pub fn tgmux(drive: u32, stack: bool) -> Result<Cell, Error> {
    let columns = vec![
        column(contact("A"), contact("A")),
        column(gate("S"), gate("SN")),
        column(Slot::Middle, Slot::Middle),
        column(gate("S"), gate("SN")),
        column(contact("Y"), contact("Y")),
        column(gate("SN"), gate("S")),
        column(Slot::Middle, Slot::Middle),
        column(gate("SN"), gate("S")),
        column(contact("B"), contact("B")),
    ];
    let nets = ["A", "B", "Y", "S", "SN"];
    let mut cell = draw_routed(&cell_name("TGMUX", drive, stack), CellClass::Core, columns, &nets, &["A", "B", "S", "SN", "Y"])?;
    for input in ["A", "B", "S", "SN"] {
        cell.pin(input, Direction::Input, PinUse::Signal);
    }
    cell.pin("Y", Direction::Output, PinUse::Signal);
    cell.supply_pins();
    Ok(cell)
}
