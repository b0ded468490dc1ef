// D flip-flop with reset

use super::{cell_name, draw_routed};
use crate::layout::{Cell, CellClass, Direction, PinUse};
use crate::symbolic::{column, Column, Slot};
use crate::Error;

// Rows as diffusion nodes between gate units. A node is a contacted net, "-" for an
// uncontacted middle or "." for no diffusion; a unit is [NET] for one device, [NET:MIDDLE] for
// a stacked device whose middle is contacted to MIDDLE, [] for no device and | for a diffusion
// break of one gate column. The two rows of a cell hold the same sequence of positions.

/// DFFR_N1: clocked-inverter master and slave, each keeper a clocked NAND with RN.
const PLAIN_NMOS: &str = "CN [CLK] VSS [CN] C | VSS [RN] - [D] - [CN] MA [C] - [MB] - [RN] VSS \
    | MB [MA] VSS [MB] - [C] SA [CN] - [SB] - [RN] VSS | SB [SA] VSS [SA] Q";
const PLAIN_PMOS: &str = "CN [CLK] VDD [CN] C | MP1 [RN] VDD [D] MP1 [C] MA [CN] MP2 [MB] VDD [RN] MP2 \
    | MB [MA] VDD [MB] - [CN] SA [C] SP2 [SB] VDD [RN] SP2 | SB [SA] VDD [SA] Q";

/// DFFR_S1: every device two in series, and the master keeper's pull-up stacks MK_PB and
/// MK_PC with two fingers each. Their fingers share one middle net, as in the schematic, so
/// those middles are contacted and wired.
const STACKED_NMOS: &str = "CN [CLK] VSS [CN] C | VSS [RN] - [D] - [CN] MA [C] - [MB] - [RN] VSS [] VSS [MA] MB \
    | . [] . | Q [SA] VSS [MB] - [C] SA [CN] - [SB] - [RN] VSS | SB [SA] VSS";
const STACKED_PMOS: &str = "CN [CLK] VDD [CN] C | MP1 [RN] VDD [D] MP1 [C] MA [CN:M_MK_PC] MP2 [MB:M_MK_PB] VDD \
    [RN] MP2 [MB:M_MK_PB] VDD [MA] MB | MA [CN:M_MK_PC] MP2 | Q [SA] VDD [MB] - [CN] SA [C] SP2 [SB] VDD [RN] SP2 \
    | SB [SA] VDD";

/// Routing order: supplies, the short nets of the stacks and keepers, then the long ones.
const NETS: [&str; 17] =
    ["VSS", "VDD", "M_MK_PB", "M_MK_PC", "MP1", "MP2", "SP2", "MA", "MB", "SA", "SB", "Q", "D", "CLK", "CN", "C", "RN"];

/// Signal pins, in the order they take their access points.
const PINS: [&str; 4] = ["D", "RN", "CLK", "Q"];

/// One grid column's slot for a node token.
fn node(token: &str) -> Slot {
    match token {
        "-" => Slot::Middle,
        "." => Slot::Empty,
        net => Slot::Contact(net.to_string()),
    }
}

/// The slots of one row, with each device as two in series where `stack` is set.
fn row(text: &str, stack: bool) -> Result<Vec<Slot>, Error> {
    let mut slots = Vec::new();
    for (index, token) in text.split_whitespace().enumerate() {
        let unit = index % 2 == 1;
        if !unit {
            if token.starts_with('[') || token == "|" {
                return Err(Error::new(format!("DFFR row: '{token}' stands where a node belongs")));
            }
            slots.push(node(token));
            continue;
        }
        if token == "|" {
            slots.push(Slot::Empty);
            continue;
        }
        let inner = token
            .strip_prefix('[')
            .and_then(|rest| rest.strip_suffix(']'))
            .ok_or_else(|| Error::new(format!("DFFR row: '{token}' stands where a gate unit belongs")))?;
        let (gate, middle) = match inner.split_once(':') {
            Some(_) if !stack => return Err(Error::new(format!("DFFR row: '{token}' has a middle, and a plain device has none"))),
            Some((gate, middle)) => (gate, Slot::Contact(middle.to_string())),
            None => (inner, Slot::Middle),
        };
        let device = if gate.is_empty() { Slot::Empty } else { Slot::Gate(gate.to_string()) };
        let middle = if gate.is_empty() { Slot::Empty } else { middle };
        if stack {
            slots.extend([device.clone(), middle, device]);
        } else {
            slots.push(device);
        }
    }
    Ok(slots)
}

/// The columns of a cell from its two rows.
fn columns(nmos: &str, pmos: &str, stack: bool) -> Result<Vec<Column>, Error> {
    let (nmos, pmos) = (row(nmos, stack)?, row(pmos, stack)?);
    if nmos.len() != pmos.len() {
        return Err(Error::new(format!("DFFR rows hold {} and {} columns", nmos.len(), pmos.len())));
    }
    Ok(nmos.into_iter().zip(pmos).map(|(n, p)| column(n, p)).collect())
}

pub fn dffr(drive: u32, stack: bool) -> Result<Cell, Error> {
    let (nmos, pmos) = if stack { (STACKED_NMOS, STACKED_PMOS) } else { (PLAIN_NMOS, PLAIN_PMOS) };
    let nets: Vec<&str> = NETS.iter().copied().filter(|net| stack || !net.starts_with("M_")).collect();
    let mut cell = draw_routed(&cell_name("DFFR", drive, stack), CellClass::Core, columns(nmos, pmos, stack)?, &nets, &PINS)?;
    for input in ["CLK", "D", "RN"] {
        cell.pin(input, Direction::Input, PinUse::Signal);
    }
    cell.pin("Q", Direction::Output, PinUse::Signal);
    cell.supply_pins();
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_plain_cell_has_nineteen_gate_columns_and_the_stacked_forty() {
        assert_eq!(columns(PLAIN_NMOS, PLAIN_PMOS, false).unwrap().len(), 39);
        assert_eq!(columns(STACKED_NMOS, STACKED_PMOS, true).unwrap().len(), 81);
    }

    #[test]
    fn both_stack_settings_draw_and_other_drives_and_spacings_are_refused() {
        let plain = super::super::draw("DFFR", 1, Some(false), 0).unwrap();
        let stacked = super::super::draw("DFFR", 1, Some(true), 0).unwrap();
        println!("{} {} sites, {} {} sites", plain.name, plain.sites, stacked.name, stacked.sites);
        assert_eq!((plain.name.as_str(), stacked.name.as_str()), ("DFFR_N1", "DFFR_S1"));
        let drive = super::super::draw("DFFR", 2, Some(true), 0).unwrap_err().to_string();
        assert!(drive.starts_with("drive 2"), "{drive}");
        let spacing = super::super::draw("DFFR", 1, Some(true), 5).unwrap_err().to_string();
        assert!(spacing.starts_with("spacing 0.005"), "{spacing}");
    }

    #[test]
    fn a_unit_out_of_place_is_refused() {
        assert!(row("VSS VDD", false).is_err());
        assert!(row("[A] VSS [B]", false).is_err());
        assert!(columns("VSS [A] Y", "VDD [A] Y [B] Y", false).is_err());
        assert!(row("VDD [A:M] Y", false).is_err());
        assert_eq!(row("VDD [A:M] Y", true).unwrap()[2], Slot::Contact("M".into()));
    }
}
