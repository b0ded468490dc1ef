// Inverter

use crate::layout::{Cell, CellClass, Direction, PinUse};
use crate::symbolic::{column, contact, gate, Devices, Slot};
use crate::template::*;
use crate::Error;

/// INV_S1: each device two in series, Wn 1.00 um and Wp 2.00 um, L 0.45 um.
pub fn inv(drive: u32, stack: bool) -> Result<Cell, Error> {
    let devices = Devices {
        columns: vec![
            column(contact("VSS"), contact("VDD")),
            column(gate("A"), gate("A")),
            column(Slot::Middle, Slot::Middle),
            column(gate("A"), gate("A")),
            column(contact("Y"), contact("Y")),
        ],
        wn: 1000,
        wp: 2000,
        gate_track: GATE_TRACKS[0],
    };
    let name = format!("INV_{}{drive}", if stack { "S" } else { "N" });
    let mut cell = Cell::frame(&name, devices.sites(), CellClass::Core);
    devices.draw(&mut cell)?;

    // supplies to the rails
    let x = Devices::x;
    cell.wire("VSS", &[(x(0), 0), (x(0), track_y(3))]);
    cell.wire("VDD", &[(x(0), ROW_HEIGHT), (x(0), track_y(7))]);

    // input across both gate contacts, output from NMOS to PMOS drain
    cell.wire("A", &[(x(1), track_y(4)), (x(3), track_y(4))]);
    cell.wire("Y", &[(x(4), track_y(2)), (x(4), track_y(10))]);

    cell.pin("A", Direction::Input, PinUse::Signal);
    cell.pin("Y", Direction::Output, PinUse::Signal);
    cell.supply_pins();
    Ok(cell)
}
