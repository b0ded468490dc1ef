// The library's cells as the characteriser sees them

use std::path::{Path, PathBuf};

use elstak_layout::layout::CellClass;
use elstak_layout::template::ROW_HEIGHT;
use elstak_layout::{cells, Error};

use crate::liberty::Kind;
use crate::logic::{parse, Expr};

/// The function of every logic cell, in Liberty's words: cell, output, function.
pub const FUNCTIONS: [(&str, &str, &str); 3] = [("INV_S1", "Y", "!A"), ("NAND2_S1", "Y", "!(A&B)"), ("TIEHI", "Y", "1")];

pub const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

/// The flip-flops, which the characteriser measures as sequential cells.
pub const FLIP_FLOPS: [&str; 2] = ["DFFR_S1", "DFFR_N1"];

#[derive(Clone, Debug)]
pub struct CellDef {
    pub name: String,
    pub kind: Kind,
    pub area_um2: f64,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    /// output pin, its function as written and as parsed
    pub output: Option<(String, String, Expr)>,
}

/// The ports of a subcircuit, in order, from the netlist that `signoff extract` wrote.
pub fn ports(netlist: &Path, name: &str) -> Result<Vec<String>, Error> {
    let text = std::fs::read_to_string(netlist)
        .map_err(|error| Error::new(format!("{}: {error}; run signoff extract first", netlist.display())))?;
    for line in text.lines() {
        let mut words = line.split_whitespace();
        if words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) && words.next() == Some(name) {
            return Ok(words.map(str::to_string).collect());
        }
    }
    Err(Error::new(format!("{}: no .subckt {name}", netlist.display())))
}

/// The name of every cell that the engine draws.
pub fn names() -> Result<Vec<String>, Error> {
    Ok(cells::library()?.iter().map(|cell| cell.name.clone()).collect())
}

/// Every cell of the library that the characteriser takes, with its netlist under `extracted`.
pub fn library(extracted: &Path) -> Result<Vec<CellDef>, Error> {
    let mut found = Vec::new();
    for cell in cells::library()? {
        if FLIP_FLOPS.contains(&cell.name.as_str()) {
            continue;
        }
        let netlist = extracted.join(format!("{}.spice", cell.name));
        let ports = ports(&netlist, &cell.name)?;
        let drawn: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
        if ports.iter().map(String::as_str).ne(drawn.iter().copied()) {
            return Err(Error::new(format!("{}: the netlist's ports {ports:?} are not the drawn pins {drawn:?}", cell.name)));
        }
        let area_um2 = cell.width() as f64 * ROW_HEIGHT as f64 / 1e6;
        let signals: Vec<String> = ports.iter().filter(|port| !SUPPLIES.contains(&port.as_str())).cloned().collect();
        let (kind, output, inputs) = match cell.class {
            CellClass::WellTap | CellClass::Spacer => {
                if !signals.is_empty() {
                    return Err(Error::new(format!("{}: a tap or fill cell has signal ports {signals:?}", cell.name)));
                }
                let kind = if cell.class == CellClass::WellTap { Kind::Tap } else { Kind::Fill };
                (kind, None, Vec::new())
            }
            CellClass::Core | CellClass::TieHigh => {
                let &(_, output, function) = FUNCTIONS
                    .iter()
                    .find(|(name, _, _)| *name == cell.name)
                    .ok_or_else(|| Error::new(format!("{}: the characteriser has no function for it", cell.name)))?;
                if !signals.iter().any(|signal| signal == output) {
                    return Err(Error::new(format!("{}: no port {output}", cell.name)));
                }
                let inputs = signals.iter().filter(|signal| *signal != output).cloned().collect();
                (Kind::Logic, Some((output.to_string(), function.to_string(), parse(function)?)), inputs)
            }
        };
        found.push(CellDef { name: cell.name.clone(), kind, area_um2, netlist, ports, inputs, output });
    }
    Ok(found)
}

/// A flip-flop of the library as the characteriser sees it.
#[derive(Clone, Debug)]
pub struct FlipFlopDef {
    pub name: String,
    pub area_um2: f64,
    pub netlist: PathBuf,
}

/// The flip-flops of the library, with their netlists under `extracted`, whose ports must be
/// CLK D RN Q VDD VSS.
pub fn flip_flops(extracted: &Path) -> Result<Vec<FlipFlopDef>, Error> {
    let mut found = Vec::new();
    for cell in cells::library()? {
        if !FLIP_FLOPS.contains(&cell.name.as_str()) {
            continue;
        }
        let netlist = extracted.join(format!("{}.spice", cell.name));
        let ports = ports(&netlist, &cell.name)?;
        if ports.iter().map(String::as_str).ne(crate::flipflop::PORTS) {
            return Err(Error::new(format!("{}: the netlist's ports {ports:?} are not {:?}", cell.name, crate::flipflop::PORTS)));
        }
        found.push(FlipFlopDef { name: cell.name.clone(), area_um2: cell.width() as f64 * ROW_HEIGHT as f64 / 1e6, netlist });
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_missing_netlist_is_an_error() {
        let error = library(Path::new("/nonexistent/extracted")).unwrap_err().to_string();
        assert!(error.contains("INV_S1.spice") && error.contains("signoff extract"), "{error}");
    }

    #[test]
    fn reads_the_ports_of_the_named_subcircuit() {
        let path = std::env::temp_dir().join(format!("elstak-ports-{}.spice", std::process::id()));
        std::fs::write(&path, "* x\n.subckt OTHER A Y\n.ends\n.SUBCKT INV_S1 A Y VDD VSS\n.ends\n").unwrap();
        assert_eq!(ports(&path, "INV_S1").unwrap(), ["A", "Y", "VDD", "VSS"]);
        assert!(ports(&path, "NAND2_S1").is_err());
        std::fs::remove_file(&path).unwrap();
    }

    #[test]
    fn every_logic_cell_of_the_library_has_a_function_or_is_a_flip_flop() {
        for cell in cells::library().unwrap() {
            if matches!(cell.class, CellClass::Core | CellClass::TieHigh) {
                let known = FUNCTIONS.iter().any(|(name, _, _)| *name == cell.name);
                let flip_flop = FLIP_FLOPS.contains(&cell.name.as_str());
                assert!(known != flip_flop, "{}: function {known}, flip-flop {flip_flop}", cell.name);
            }
        }
    }

    #[test]
    fn the_flip_flops_are_taken_apart_from_every_other_cell() {
        let extracted = Path::new(env!("CARGO_MANIFEST_DIR")).join("../build/extracted");
        let taken: Vec<String> = library(&extracted).unwrap().into_iter().map(|cell| cell.name).collect();
        assert_eq!(taken, ["INV_S1", "NAND2_S1", "TIEHI", "TAP", "FILL"]);
        let sequential: Vec<String> = flip_flops(&extracted).unwrap().into_iter().map(|cell| cell.name).collect();
        assert_eq!(sequential, ["DFFR_S1", "DFFR_N1"]);
        assert!(flip_flops(Path::new("/nonexistent/extracted")).unwrap_err().to_string().contains("DFFR_S1.spice"));
    }
}
