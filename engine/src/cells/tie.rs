// Tie cells

use super::draw_routed;
use crate::layout::{Cell, CellClass, Direction, PinUse};
use crate::symbolic::{column, contact, gate};
use crate::Error;

/// TIEHI: a diode-connected NMOS holds the PMOS gate low, and the PMOS drives Y to VDD.
/// No gate connects to a rail. Y carries only a P+ junction and the gate node only an
/// N+ junction, so a strike can push neither away from its level, and the cell is not stacked.
pub fn tiehi(_drive: u32, _stack: bool) -> Result<Cell, Error> {
    let columns = vec![
        column(contact("VSS"), contact("VDD")),
        column(gate("TN"), gate("TN")),
        column(contact("TN"), contact("Y")),
    ];
    let mut cell = draw_routed("TIEHI", CellClass::TieHigh, columns, &["VSS", "VDD", "TN"], &["Y"])?;
    cell.pin("Y", Direction::Output, PinUse::Signal);
    cell.supply_pins();
    Ok(cell)
}
