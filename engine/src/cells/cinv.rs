// Clocked inverter

use super::{cell_name, draw_routed};
use crate::layout::{Cell, CellClass, Direction, PinUse};
use crate::symbolic::{column, contact, gate, Slot};
use crate::Error;

/// CINV_S1: the stacked clocked inverter of the flip-flops, Y = !A while CK is high and CKN
/// low. The clock columns carry CK on the NMOS and CKN on the PMOS, so they take split gate
/// contacts. The cell is drawn as the template's split-gate probe and is not in the library.
pub fn cinv(drive: u32, stack: bool) -> Result<Cell, Error> {
    let columns = vec![
        column(contact("VSS"), contact("VDD")),
        column(gate("A"), gate("A")),
        column(Slot::Middle, Slot::Middle),
        column(gate("A"), gate("A")),
        column(Slot::Middle, Slot::Middle),
        column(gate("CK"), gate("CKN")),
        column(Slot::Middle, Slot::Middle),
        column(gate("CK"), gate("CKN")),
        column(contact("Y"), contact("Y")),
    ];
    let nets = ["VSS", "VDD", "A", "CK", "CKN", "Y"];
    let mut cell = draw_routed(&cell_name("CINV", drive, stack), CellClass::Core, columns, &nets, &["A", "CK", "CKN", "Y"])?;
    for input in ["A", "CK", "CKN"] {
        cell.pin(input, Direction::Input, PinUse::Signal);
    }
    cell.pin("Y", Direction::Output, PinUse::Signal);
    cell.supply_pins();
    Ok(cell)
}
