// Symbolic transistor columns

use crate::geom::{Nm, Rect};
use crate::layout::Cell;
use crate::tech::*;
use crate::template::*;
use crate::template::GATE_LENGTH;
use crate::Error;

/// What one grid column holds in a diffusion row.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Slot {
    /// No diffusion.
    Empty,
    /// Diffusion contacted to a net.
    Contact(String),
    /// A gate on a net.
    Gate(String),
    /// Diffusion without a contact, such as the middle of a stack.
    Middle,
}

impl Slot {
    fn is_gate(&self) -> bool {
        matches!(self, Slot::Gate(_))
    }
}

pub fn contact(net: &str) -> Slot {
    Slot::Contact(net.to_string())
}

pub fn gate(net: &str) -> Slot {
    Slot::Gate(net.to_string())
}

/// One grid column: its NMOS and PMOS slots.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Column {
    pub nmos: Slot,
    pub pmos: Slot,
}

pub fn column(nmos: Slot, pmos: Slot) -> Column {
    Column { nmos, pmos }
}

/// The transistors of a cell as grid columns, the first at grid column 1.
/// Contacts stand on odd columns and gates on even ones, so the gate pitch is two columns.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Devices {
    pub columns: Vec<Column>,
    pub wn: Nm,
    pub wp: Nm,
    /// Track of the contacts of gates shared by NMOS and PMOS.
    pub gate_track: i64,
}

#[derive(Clone, Copy)]
enum Row {
    Nmos,
    Pmos,
}

impl Devices {
    /// Sites needed: the last column plus one, which keeps actives 0.27 um from the side.
    pub fn sites(&self) -> i64 {
        self.columns.len() as i64 + 1
    }

    pub fn x(index: usize) -> Nm {
        column_x(index as i64 + 1)
    }

    fn active_span(&self, row: Row) -> (Nm, Nm) {
        match row {
            Row::Nmos => (NMOS_BOTTOM, NMOS_BOTTOM + self.wn),
            Row::Pmos => (PMOS_TOP - self.wp, PMOS_TOP),
        }
    }

    fn slot(&self, index: usize, row: Row) -> &Slot {
        match row {
            Row::Nmos => &self.columns[index].nmos,
            Row::Pmos => &self.columns[index].pmos,
        }
    }

    fn check(&self) -> Result<(), Error> {
        if self.wn <= 0 || self.wn > NMOS_TOP - NMOS_BOTTOM || self.wp <= 0 || self.wp > PMOS_TOP - PMOS_BOTTOM {
            return Err(Error::new(format!("device widths {} and {} nm do not fit the template rows", self.wn, self.wp)));
        }
        for (index, col) in self.columns.iter().enumerate() {
            let gate_column = (index + 1) % 2 == 0;
            for slot in [&col.nmos, &col.pmos] {
                match slot {
                    Slot::Gate(_) if !gate_column => {
                        return Err(Error::new(format!("gate on contact column {}", index + 1)));
                    }
                    Slot::Contact(_) if gate_column => {
                        return Err(Error::new(format!("contact on gate column {}", index + 1)));
                    }
                    _ => {}
                }
            }
        }
        Ok(())
    }

    /// Draws actives, contacts, gates and their Metal1 pads into `cell`.
    pub fn draw(&self, cell: &mut Cell) -> Result<(), Error> {
        self.check()?;
        if self.sites() > cell.sites {
            return Err(Error::new(format!("{} needs {} sites and has {}", cell.name, self.sites(), cell.sites)));
        }
        for row in [Row::Nmos, Row::Pmos] {
            self.draw_row(cell, row)?;
        }
        for index in 0..self.columns.len() {
            self.draw_gate(cell, index);
        }
        Ok(())
    }

    fn draw_row(&self, cell: &mut Cell, row: Row) -> Result<(), Error> {
        let (y0, y1) = self.active_span(row);
        let reach = CONT_SIZE / 2 + ACTIV_OVER_CONT;
        let mut run_start: Option<usize> = None;

        for index in 0..=self.columns.len() {
            let slot = if index < self.columns.len() { self.slot(index, row) } else { &Slot::Empty };

            // actives: runs of diffusion that begin and end with a contact
            match (slot, run_start) {
                (Slot::Empty, Some(start)) => {
                    if !matches!(self.slot(index - 1, row), Slot::Contact(_)) {
                        return Err(Error::new(format!("diffusion ends without a contact at column {index}")));
                    }
                    cell.add(ACTIV, Rect::new(Self::x(start) - reach, y0, Self::x(index - 1) + reach, y1));
                    run_start = None;
                }
                (Slot::Empty, None) => {}
                (_, None) => {
                    if !matches!(slot, Slot::Contact(_)) {
                        return Err(Error::new(format!("diffusion starts without a contact at column {}", index + 1)));
                    }
                    run_start = Some(index);
                }
                _ => {}
            }

            // contacts and their strap
            if let Slot::Contact(net) = slot {
                let strap = contact_column(cell, Self::x(index), y0, y1);
                cell.add_metal(net, strap);
            }
        }
        Ok(())
    }

    fn draw_gate(&self, cell: &mut Cell, index: usize) {
        let col = &self.columns[index];
        if !col.nmos.is_gate() && !col.pmos.is_gate() {
            return;
        }
        let x = Self::x(index);
        let (nmos_bottom, _) = self.active_span(Row::Nmos);
        let (_, pmos_top) = self.active_span(Row::Pmos);
        let poly_reach = CONT_SIZE / 2 + POLY_OVER_CONT;
        let poly = |y0: Nm, y1: Nm| Rect::new(x - GATE_LENGTH / 2, y0, x + GATE_LENGTH / 2, y1);

        match (&col.nmos, &col.pmos) {
            // one contact on a gate shared by both devices
            (Slot::Gate(nmos), Slot::Gate(pmos)) if nmos == pmos => {
                cell.add(GATPOLY, poly(nmos_bottom - POLY_ENDCAP, pmos_top + POLY_ENDCAP));
                gate_contact(cell, nmos, x, track_y(self.gate_track));
            }
            // split, or a gate on one side only
            (nmos, pmos) => {
                if let Slot::Gate(net) = nmos {
                    cell.add(GATPOLY, poly(nmos_bottom - POLY_ENDCAP, SPLIT_NMOS_Y + poly_reach));
                    gate_contact(cell, net, x, SPLIT_NMOS_Y);
                }
                if let Slot::Gate(net) = pmos {
                    cell.add(GATPOLY, poly(SPLIT_PMOS_Y - poly_reach, pmos_top + POLY_ENDCAP));
                    gate_contact(cell, net, x, SPLIT_PMOS_Y);
                }
            }
        }
    }
}

/// Contacts stacked at x in the active from y0 to y1; returns the Metal1 strap that covers them.
pub fn contact_column(cell: &mut Cell, x: Nm, y0: Nm, y1: Nm) -> Rect {
    let count = (y1 - y0 - 2 * ACTIV_OVER_CONT + CONT_SPACE) / (CONT_SIZE + CONT_SPACE);
    let stack = count * CONT_SIZE + (count - 1) * CONT_SPACE;
    let first = y0 + (y1 - y0 - stack) / 2 / 5 * 5;
    for k in 0..count {
        let bottom = first + k * (CONT_SIZE + CONT_SPACE);
        cell.add(CONT, Rect::new(x - CONT_SIZE / 2, bottom, x + CONT_SIZE / 2, bottom + CONT_SIZE));
    }
    Rect::new(x - METAL1_WIDTH / 2, first - METAL1_ENDCAP, x + METAL1_WIDTH / 2, first + stack + METAL1_ENDCAP)
}

/// A contact on GatPoly under an upright Metal1 pad.
fn gate_contact(cell: &mut Cell, net: &str, x: Nm, y: Nm) {
    cell.add(CONT, Rect::centred(x, y, CONT_SIZE, CONT_SIZE));
    cell.add_metal(net, Rect::centred(x, y, GATE_PAD_WIDTH, GATE_PAD_HEIGHT));
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::CellClass;

    fn inverter() -> Devices {
        Devices {
            columns: vec![
                column(contact("VSS"), contact("VDD")),
                column(gate("A"), gate("A")),
                column(contact("Y"), contact("Y")),
            ],
            wn: 1000,
            wp: 2000,
            gate_track: 4,
        }
    }

    fn count(cell: &Cell, layer: Layer) -> usize {
        cell.shapes.iter().filter(|shape| shape.layer == layer).count()
    }

    #[test]
    fn inverter_columns_give_two_actives_and_one_gate() {
        let devices = inverter();
        let mut cell = Cell::frame("INV", devices.sites(), CellClass::Core);
        devices.draw(&mut cell).unwrap();
        assert_eq!(devices.sites(), 4);
        assert_eq!(count(&cell, ACTIV), 2);
        assert_eq!(count(&cell, GATPOLY), 1);
        // three contacts in 1 um, six in 2 um, one on the gate
        assert_eq!(count(&cell, CONT), 2 * 3 + 2 * 6 + 1);
        let actives: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == ACTIV).map(|s| s.rect).collect();
        assert_eq!(actives[0], Rect::new(270, 400, 1410, 1400));
        assert_eq!(actives[1], Rect::new(270, 2640, 1410, 4640));
    }

    #[test]
    fn different_gate_nets_split_the_column() {
        let mut devices = inverter();
        devices.columns[1] = column(gate("A"), gate("B"));
        let mut cell = Cell::frame("SPLIT", devices.sites(), CellClass::Core);
        devices.draw(&mut cell).unwrap();
        // the NMOS poly ends Cnt.d above its contact at 1.62 um, the PMOS poly Cnt.d below its
        // contact at 2.42 um: 1.62 + 0.08 + 0.07 and 2.42 - 0.08 - 0.07
        let poly: Vec<Rect> = cell.on(GATPOLY).map(|shape| shape.rect).collect();
        assert_eq!(poly, vec![Rect::new(615, 220, 1065, 1770), Rect::new(615, 2270, 1065, 4820)]);
        assert_eq!(cell.metal("A"), vec![Rect::new(760, 1310, 920, 1930)]);
        assert_eq!(cell.metal("B"), vec![Rect::new(760, 2110, 920, 2730)]);
    }

    #[test]
    fn gate_on_a_contact_column_is_refused() {
        let mut devices = inverter();
        devices.columns[0] = column(gate("A"), gate("A"));
        let mut cell = Cell::frame("BAD", devices.sites(), CellClass::Core);
        assert!(devices.draw(&mut cell).is_err());
    }

    #[test]
    fn diffusion_must_end_on_a_contact() {
        let mut devices = inverter();
        devices.columns.push(column(Slot::Middle, Slot::Empty));
        let mut cell = Cell::frame("BAD", devices.sites(), CellClass::Core);
        assert!(devices.draw(&mut cell).is_err());
    }

    #[test]
    fn too_wide_a_device_is_refused() {
        let mut devices = inverter();
        devices.wn = 1010;
        let mut cell = Cell::frame("BAD", devices.sites(), CellClass::Core);
        assert!(devices.draw(&mut cell).is_err());
    }
}
