// Tie cells

use crate::layout::{Cell, CellClass, Direction, PinUse};
use crate::symbolic::{column, contact, gate, Devices};
use crate::template::*;
use crate::Error;

/// TIEHI: a diode-connected NMOS holds the PMOS gate low, and the PMOS drives Y to VDD.
/// No gate connects to a rail. Y carries only a P+ junction and the gate node only an
/// N+ junction, so a strike can push neither away from its level, and the cell is not stacked.
pub fn tiehi(_drive: u32, _stack: bool) -> Result<Cell, Error> {
    let devices = Devices {
        columns: vec![
            column(contact("VSS"), contact("VDD")),
            column(gate("TN"), gate("TN")),
            column(contact("TN"), contact("Y")),
        ],
        wn: 1000,
        wp: 2000,
        gate_track: GATE_TRACKS[0],
    };
    let mut cell = Cell::frame("TIEHI", devices.sites(), CellClass::TieHigh);
    devices.draw(&mut cell)?;

    // supplies to the rails
    let x = Devices::x;
    cell.wire("VSS", &[(x(0), 0), (x(0), track_y(3))]);
    cell.wire("VDD", &[(x(0), ROW_HEIGHT), (x(0), track_y(7))]);

    // NMOS drain to the shared gate
    cell.wire("TN", &[(x(2), track_y(2)), (x(2), track_y(4)), (x(1), track_y(4))]);

    cell.pin("Y", Direction::Output, PinUse::Signal);
    cell.supply_pins();
    Ok(cell)
}
