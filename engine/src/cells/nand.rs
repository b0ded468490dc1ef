// Two-input NAND

use super::{cell_name, draw_routed};
use crate::layout::{Cell, CellClass, Direction, PinUse};
use crate::symbolic::{column, contact, gate, Slot};
use crate::Error;

/// NAND2_S1: each device two in series, Wn 1.00 um and Wp 2.00 um, L 0.45 um.
/// The NMOS chain runs VSS, B, B, A, A, Y, so A switches next to the output. The PMOS stacks
/// of B and A share Y in the middle and reach VDD at both ends, so every gate column carries
/// one signal on both devices and needs no split contact.
pub fn nand2(drive: u32, stack: bool) -> Result<Cell, Error> {
    let columns = vec![
        column(contact("VSS"), contact("VDD")),
        column(gate("B"), gate("B")),
        column(Slot::Middle, Slot::Middle),
        column(gate("B"), gate("B")),
        column(Slot::Middle, contact("Y")),
        column(gate("A"), gate("A")),
        column(Slot::Middle, Slot::Middle),
        column(gate("A"), gate("A")),
        column(contact("Y"), contact("VDD")),
    ];
    let nets = ["VSS", "VDD", "A", "B", "Y"];
    let mut cell = draw_routed(&cell_name("NAND2", drive, stack), CellClass::Core, columns, &nets, &["A", "B", "Y"])?;
    cell.pin("A", Direction::Input, PinUse::Signal);
    cell.pin("B", Direction::Input, PinUse::Signal);
    cell.pin("Y", Direction::Output, PinUse::Signal);
    cell.supply_pins();
    Ok(cell)
}
