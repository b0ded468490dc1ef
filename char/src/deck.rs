// ngspice decks of the characteriser

use std::fmt::Write;
use std::path::Path;

use crate::corner::{Corner, Kit};
use crate::logic::{states, Arc};
use crate::measure::{ramp, Grid};

/// A transient run may take at most this many time points; ngspice stops the deck past it.
pub const MAX_STEPS: usize = 20000;
/// Start of the measured input edge.
pub const EDGE_START: f64 = 20e-12;
/// The input edge of the pin-capacitance runs.
pub const PIN_SLEW: f64 = 0.1e-9;

/// What a deck needs of a cell: its name, netlist and ports.
pub struct Dut<'a> {
    pub name: &'a str,
    pub netlist: &'a Path,
    pub ports: &'a [String],
    pub inputs: &'a [String],
    pub output: Option<&'a str>,
}

/// One transient run: the input that moves, the levels of the others, the slew and the load.
#[derive(Clone, Debug, PartialEq)]
pub struct Run {
    pub file: String,
    pub input: Option<(String, bool)>,
    pub levels: Vec<(String, bool)>,
    pub slew: f64,
    pub load: f64,
}

impl Run {
    /// The run's end: the ramp, then time for the heaviest output to settle at ss.
    pub fn end(&self) -> f64 {
        EDGE_START + ramp(self.slew) + 2e-9 + self.load * 1e5
    }
}

fn source(pin: &str) -> String {
    format!("v_{}", pin.to_lowercase())
}

fn header(title: &str, corner: &Corner, kit: &Kit, dut: &Dut) -> String {
    let mut deck = format!("* {title}\n{}\n", corner.header(kit));
    deck += ".option method=gear reltol=1e-4 chgtol=1e-16\n";
    let _ = writeln!(deck, ".include {}", dut.netlist.display());
    let _ = writeln!(deck, "xdut {} {}", dut.ports.join(" "), dut.name);
    let _ = writeln!(deck, "v_vdd VDD 0 {}", corner.vdd);
    deck += "v_vss VSS 0 0\n";
    for pin in dut.inputs {
        let _ = writeln!(deck, "{} {pin} 0 pwl(0 0 1 0)", source(pin));
    }
    if let Some(output) = dut.output {
        let _ = writeln!(deck, "c_load {output} 0 1f");
    }
    deck += ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=10\n";
    deck
}

fn level(high: bool, vdd: f64) -> f64 {
    if high {
        vdd
    } else {
        0.0
    }
}

fn transient(deck: &mut String, run: &Run, vdd: f64, dut: &Dut) {
    for (pin, high) in &run.levels {
        let v = level(*high, vdd);
        let _ = writeln!(deck, "alter @{}[pwl] = [ 0 {v} 1 {v} ]", source(pin));
    }
    let mut probes = Vec::new();
    if let Some((pin, rises)) = &run.input {
        let (from, to) = (level(!rises, vdd), level(*rises, vdd));
        let t1 = EDGE_START + ramp(run.slew);
        let _ = writeln!(deck, "alter @{}[pwl] = [ 0 {from} {EDGE_START:e} {from} {t1:e} {to} ]", source(pin));
        probes.push(format!("v({pin})"));
        probes.push(format!("i({})", source(pin)));
    }
    if let Some(output) = dut.output {
        let _ = writeln!(deck, "alter c_load = {:e}", run.load);
        probes.push(format!("v({output})"));
    }
    probes.push("i(v_vdd)".to_string());
    let end = run.end();
    let step = (ramp(run.slew) / 5.0).min(end / 500.0);
    let _ = writeln!(deck, "tran {step:e} {end:e} 0 {step:e}");
    let _ = writeln!(deck, "if length(time) > {MAX_STEPS}\n  echo ELSTAK-FAIL {} ran past {MAX_STEPS} steps\nelse", run.file);
    let _ = writeln!(deck, "  wrdata {} {}\nend\ndestroy all", run.file, probes.join(" "));
}

/// The deck of one arc at one corner: every case at every slew and load, one run each.
pub fn arc_deck(corner: &Corner, kit: &Kit, dut: &Dut, arc: &Arc, grid: &Grid) -> (String, Vec<Run>) {
    let edge = if arc.output_rises { "rise" } else { "fall" };
    let title = format!("elstak char: {} {} to {} {edge} at {}", dut.name, arc.input, arc.output, corner.name);
    let mut deck = header(&title, corner, kit, dut);
    let mut runs = Vec::new();
    for (case_at, case) in arc.cases.iter().enumerate() {
        for (slew_at, &slew) in grid.slews.iter().enumerate() {
            for (load_at, &load) in grid.loads.iter().enumerate() {
                let run = Run {
                    file: format!("c{case_at}_s{slew_at}_l{load_at}.txt"),
                    input: Some((arc.input.clone(), case.input_rises)),
                    levels: case.side.clone(),
                    slew,
                    load,
                };
                transient(&mut deck, &run, corner.vdd, dut);
                runs.push(run);
            }
        }
    }
    deck += ".endc\n.end\n";
    (deck, runs)
}

/// The deck of a cell's pins at one corner: each input's charge in every side state and both
/// senses, at the second slew and the lightest load, then the supply current of every state.
pub fn pins_deck(corner: &Corner, kit: &Kit, dut: &Dut, grid: &Grid) -> (String, Vec<Run>, usize) {
    let title = format!("elstak char: {} pins and leakage at {}", dut.name, corner.name);
    let mut deck = header(&title, corner, kit, dut);
    let mut runs = Vec::new();
    for (pin_at, pin) in dut.inputs.iter().enumerate() {
        let others: Vec<String> = dut.inputs.iter().filter(|other| *other != pin).cloned().collect();
        for (side_at, side) in states(&others).into_iter().enumerate() {
            for rises in [true, false] {
                let run = Run {
                    file: format!("p{pin_at}_s{side_at}_{}.txt", if rises { "r" } else { "f" }),
                    input: Some((pin.clone(), rises)),
                    levels: side.clone(),
                    slew: PIN_SLEW,
                    load: grid.loads[0],
                };
                transient(&mut deck, &run, corner.vdd, dut);
                runs.push(run);
            }
        }
    }
    let every = states(dut.inputs);
    for (at, state) in every.iter().enumerate() {
        for (pin, high) in state {
            let v = level(*high, corner.vdd);
            let _ = writeln!(deck, "alter @{}[pwl] = [ 0 {v} 1 {v} ]", source(pin));
        }
        let _ = writeln!(deck, "op\nlet elstak_leak_{at} = i(v_vdd)\nprint elstak_leak_{at}\ndestroy all");
    }
    deck += ".endc\n.end\n";
    (deck, runs, every.len())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::corner::typical;
    use crate::logic::{arcs, parse};
    use std::path::PathBuf;

    fn kit() -> Kit {
        Kit { models: PathBuf::from("/kit/models"), osdi: vec![PathBuf::from("/kit/osdi/psp103.osdi")] }
    }

    /// NAND2_S1's ports, inputs and netlist, which a Dut borrows.
    struct Nand2 {
        ports: Vec<String>,
        inputs: Vec<String>,
        netlist: PathBuf,
    }

    impl Nand2 {
        fn new() -> Nand2 {
            let names = |list: &[&str]| list.iter().map(|name| name.to_string()).collect();
            Nand2 { ports: names(&["A", "B", "Y", "VDD", "VSS"]), inputs: names(&["A", "B"]), netlist: PathBuf::from("NAND2_S1.spice") }
        }

        fn dut(&self) -> Dut<'_> {
            Dut { name: "NAND2_S1", netlist: &self.netlist, ports: &self.ports, inputs: &self.inputs, output: Some("Y") }
        }
    }

    #[test]
    fn an_arc_deck_sweeps_every_point_with_its_side_state() {
        let nand2 = Nand2::new();
        let found = arcs("Y", &parse("!(A&B)").unwrap(), &nand2.inputs).unwrap();
        let (deck, runs) = arc_deck(&typical(), &kit(), &nand2.dut(), &found[1], &Grid::library());
        assert_eq!(runs.len(), 49);
        assert!(deck.contains(".lib /kit/models/cornerMOShv.lib mos_tt"));
        assert!(deck.contains("xdut A B Y VDD VSS NAND2_S1"));
        // A rises for a falling output, with B held high
        assert!(deck.contains("alter @v_b[pwl] = [ 0 3.3 1 3.3 ]"));
        assert!(deck.contains("alter @v_a[pwl] = [ 0 0 2e-11 0 "));
        assert_eq!(deck.matches("\ntran ").count(), 49);
        assert_eq!(deck.matches("wrdata c0_s6_l6.txt v(A) i(v_a) v(Y) i(v_vdd)").count(), 1);
    }

    #[test]
    fn a_pins_deck_covers_every_state() {
        let nand2 = Nand2::new();
        let (deck, runs, states) = pins_deck(&typical(), &kit(), &nand2.dut(), &Grid::library());
        assert_eq!((runs.len(), states), (8, 4));
        assert!(deck.contains("print elstak_leak_3"));
    }

    #[test]
    fn a_run_lasts_past_its_ramp() {
        let run = Run { file: String::new(), input: None, levels: vec![], slew: 4e-9, load: 0.2e-12 };
        assert!(run.end() > EDGE_START + ramp(4e-9) + 20e-9);
    }
}
