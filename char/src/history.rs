// Flip-flop runs: the sources of a clock history, snapshots of every net, and runs from them

use std::fmt::Write;
use std::path::Path;

use elstak_layout::Error;

use crate::flipflop::{self, nets, Subckt};
use crate::measure::ramp;
use crate::pool::Interactive;

/// A time as ngspice reads it, in ps to 1 fs.
fn picoseconds(seconds: f64) -> String {
    format!("{:.3}p", seconds * 1e12)
}

/// One input of a flip-flop over a run: its level at the start and its edges, each as the time
/// of its 50% point and its 20% to 80% slew, in s. Each edge turns the level over.
#[derive(Clone, Debug, PartialEq)]
pub struct Source {
    pub high: bool,
    pub edges: Vec<(f64, f64)>,
}

impl Source {
    pub fn steady(high: bool) -> Source {
        Source { high, edges: Vec::new() }
    }

    /// Adds an edge, which must start after the last one ends.
    pub fn then(mut self, at: f64, slew: f64) -> Source {
        self.edges.push((at, slew));
        self
    }

    /// The level after all edges.
    pub fn last(&self) -> bool {
        self.high ^ (self.edges.len() % 2 == 1)
    }

    /// Where each edge starts and ends.
    fn spans(&self) -> impl Iterator<Item = (f64, f64)> + '_ {
        self.edges.iter().map(|&(at, slew)| (at - ramp(slew) / 2.0, at + ramp(slew) / 2.0))
    }

    /// The time at which the earliest edge starts, or None for a steady source.
    pub fn first_start(&self) -> Option<f64> {
        self.spans().next().map(|(start, _)| start)
    }

    /// The source as ngspice PWL points from `shift` on, in a run that starts at `shift`. An
    /// edge that overlaps the one before, or one under way at `shift`, is an error.
    pub fn pwl(&self, vdd: f64, shift: f64) -> Result<String, Error> {
        let volts = |high: bool| if high { vdd } else { 0.0 };
        let mut level = self.high;
        let mut points = Vec::new();
        let mut last_end = f64::NEG_INFINITY;
        for (start, end) in self.spans() {
            if start < last_end {
                return Err(Error::new(format!("an edge starting at {start:e} s overlaps the one before")));
            }
            last_end = end;
            if end <= shift {
                level = !level;
                continue;
            }
            if start < shift {
                return Err(Error::new(format!("the run starts at {shift:e} s, inside an edge from {start:e} to {end:e} s")));
            }
            points.push(format!("{} {}", picoseconds(start - shift), volts(level)));
            level = !level;
            points.push(format!("{} {}", picoseconds(end - shift), volts(level)));
        }
        points.insert(0, format!("0 {}", volts(if points.is_empty() { level } else { self.level_before(shift) })));
        Ok(points.join(" "))
    }

    /// The level at `at`, outside any edge.
    pub fn level_before(&self, at: f64) -> bool {
        self.high ^ (self.spans().filter(|(_, end)| *end <= at).count() % 2 == 1)
    }
}

/// The inputs of a flip-flop over a run, and the load on Q.
#[derive(Clone, Debug, PartialEq)]
pub struct History {
    pub clk: Source,
    pub d: Source,
    pub rn: Source,
    pub load: f64,
}

impl History {
    fn sources(&self) -> [(&'static str, &Source); 3] {
        [("clk", &self.clk), ("d", &self.d), ("rn", &self.rn)]
    }

    /// `alter` lines that set every source from `shift` on.
    pub fn alters(&self, vdd: f64, shift: f64) -> Result<Vec<String>, Error> {
        let mut lines = Vec::new();
        for (name, source) in self.sources() {
            lines.push(format!("alter @v_{name}[pwl] = [ {} ]", source.pwl(vdd, shift)?));
        }
        lines.push(format!("alter c_load = {:e}", self.load));
        Ok(lines)
    }
}


/// The most a run may step, s. The plan's sixth review measured a constraint at most 0.4 ps
/// apart with this step and with 10 ps. The table runs keep this step and follow Q's edge by
/// a tighter truncation-error tolerance (sequential::TABLE_TRTOL), which costs far less.
pub const MAX_STEP: f64 = 50e-12;

/// A deck of a flip-flop at the top level, with its nets as they are named in the netlist,
/// the three input sources and Q's load, ready for `alter` and `tran` in its control block.
/// `start` gives every net's level at the run's start, from a snapshot, as .ic.
pub fn deck(title: &str, header: &str, subckt: &Subckt, vdd: f64, reltol: f64, start: Option<&[f64]>) -> Result<String, Error> {
    let mut deck = flipflop::top_level(title, header, subckt, vdd, reltol);
    deck += "v_clk CLK 0 pwl(0 0 1 0)\nv_d D 0 pwl(0 0 1 0)\n";
    let _ = writeln!(deck, "v_rn RN 0 pwl(0 {vdd} 1 {vdd})\nc_load Q 0 1f");
    if let Some(levels) = start {
        let names = nets(subckt);
        if levels.len() != names.len() {
            return Err(Error::new(format!("{}: {} levels for {} nets", subckt.name, levels.len(), names.len())));
        }
        let ics: Vec<String> = names.iter().zip(levels).map(|(net, volts)| format!("v({net})={volts:.6}")).collect();
        let _ = writeln!(deck, ".ic {}", ics.join(" "));
    }
    Ok(deck)
}

/// Control lines that run `history` up to `at` and print every net's level there as
/// elstak_KEY_K, in the order of `nets`.
pub fn snapshot_lines(subckt: &Subckt, history: &History, vdd: f64, at: f64, key: &str) -> Result<Vec<String>, Error> {
    let mut lines = history.alters(vdd, 0.0)?;
    lines.push(format!("tran 5p {at:e} 0 {MAX_STEP:e}"));
    for (k, net) in nets(subckt).iter().enumerate() {
        lines.push(format!("let elstak_{key}_{k} = v({net})[length(time)-1]"));
        lines.push(format!("print elstak_{key}_{k}"));
    }
    lines.push("destroy all".to_string());
    Ok(lines)
}

/// Control lines that run `history` from `shift` to `end` and write Q, the inputs and the
/// supply current to `file`, with times counted from `shift`.
pub fn wave_lines(history: &History, vdd: f64, shift: f64, end: f64, file: &str) -> Result<Vec<String>, Error> {
    if end <= shift {
        return Err(Error::new(format!("a run from {shift:e} to {end:e} s is empty")));
    }
    let mut lines = history.alters(vdd, shift)?;
    lines.push(format!("tran 5p {:e} 0 {MAX_STEP:e}", end - shift));
    lines.push(format!("wrdata {file} v(Q) v(CLK) v(D) v(RN) i(v_vdd) i(v_clk) i(v_d) i(v_rn)"));
    lines.push("destroy all".to_string());
    Ok(lines)
}

/// A clock cycle before the measured edge: CLK rises at FIRST (plus half its ramp) and
/// stays high for HIGH, then low for LOW, each plus the ramps of the edges in them.
pub const FIRST: f64 = 1e-9;
pub const HIGH: f64 = 2e-9;
pub const LOW: f64 = 3e-9;
/// Margin of a snapshot before the first edge that it must precede.
pub const BEFORE: f64 = 0.1e-9;

/// Q's load in every constraint run.
pub const CONSTRAINT_LOAD: f64 = 10e-15;

/// An ngspice for the runs of a bisection, with the circuit loaded from `start` (.ic) or from a
/// DC start where that is None, which writes waveforms as `wave_lines` asks.
pub fn session(folder: &Path, title: &str, header: &str, spiceinit: &str, ngspice: &str, subckt: &Subckt, vdd: f64, start: Option<&[f64]>) -> Result<Interactive, Error> {
    let text = deck(title, header, subckt, vdd, flipflop::TIGHT, start)? + ".end\n";
    let mut process = Interactive::start(folder, &text, spiceinit, ngspice)?;
    process.command(&["set wr_singlescale".to_string(), "set wr_vecnames".to_string(), "set numdgt=10".to_string()])?;
    Ok(process)
}

/// Where a flip-flop's runs go and how they run, at one corner.
pub struct Context<'a> {
    pub header: &'a str,
    pub spiceinit: &'a str,
    pub ngspice: &'a str,
    pub vdd: f64,
    pub folder: std::path::PathBuf,
    pub subckt: &'a Subckt,
}

/// Edges of the cycles that set a flip-flop's state before its arcs, pins and leakage.
pub const SETTLE_SLEW: f64 = 0.1e-9;


/// A deck that runs each history up to its time and prints every net's level there, keyed by
/// its name, as `snapshot_lines` writes them, one after another.
pub fn snapshot_deck(title: &str, header: &str, subckt: &Subckt, vdd: f64, reltol: f64, snapshots: &[(History, f64, String)]) -> Result<String, Error> {
    let mut text = deck(title, header, subckt, vdd, reltol, None)?;
    text += ".control\n";
    for (history, at, key) in snapshots {
        text += &snapshot_lines(subckt, history, vdd, *at, key)?.join("\n");
        text.push('\n');
    }
    text += ".endc\n.end\n";
    Ok(text)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    /// The D edges of a history that start less than BEFORE after the end of the clock edge
    /// whose 50% point is the last one before theirs: D must move only once CLK is steady.
    pub(crate) fn early_d_edges(history: &History) -> Vec<String> {
        let mut early = Vec::new();
        for &(at, slew) in &history.d.edges {
            let clock_end = history.clk.edges.iter().filter(|(clock, _)| *clock <= at).map(|&(clock, slew)| clock + ramp(slew) / 2.0).fold(f64::NEG_INFINITY, f64::max);
            let start = at - ramp(slew) / 2.0;
            if start < clock_end + BEFORE * (1.0 - 1e-9) {
                early.push(format!("D's edge at {at:e} s starts {:.1} ps after the clock edge ends", (start - clock_end) * 1e12));
            }
        }
        early
    }

    #[test]
    fn a_d_edge_inside_the_clock_edge_or_just_after_it_is_early() {
        let clock = Source::steady(false).then(1e-9, 0.1e-9).then(3e-9, 0.1e-9);
        let end = 3e-9 + ramp(0.1e-9) / 2.0;
        let history = |d_at: f64| History { clk: clock.clone(), d: Source::steady(false).then(d_at, 0.1e-9), rn: Source::steady(true), load: 1e-15 };
        assert!(early_d_edges(&history(end + BEFORE + ramp(0.1e-9) / 2.0)).is_empty());
        assert_eq!(early_d_edges(&history(end + BEFORE + ramp(0.1e-9) / 2.0 - 1e-12)).len(), 1);
        assert_eq!(early_d_edges(&history(3e-9 + ramp(0.1e-9) - BEFORE)).len(), 1);
    }

    #[test]
    fn a_source_writes_its_edges_as_ramps_from_the_run_start() {
        // 0.5 ns slew: a ramp of 0.8333 ns around each 50% point
        let clock = Source::steady(false).then(2e-9, 0.5e-9).then(5e-9, 0.5e-9);
        let full = clock.pwl(3.3, 0.0).unwrap();
        assert_eq!(full, "0 0 1583.333p 0 2416.667p 3.3 4583.333p 3.3 5416.667p 0");
        // from 3 ns on, the first edge is past and the level is high
        assert_eq!(clock.pwl(3.3, 3e-9).unwrap(), "0 3.3 1583.333p 3.3 2416.667p 0");
        assert_eq!(clock.pwl(3.3, 6e-9).unwrap(), "0 0");
        assert!(!clock.last());
        assert_eq!(Source::steady(true).pwl(3.3, 1e-9).unwrap(), "0 3.3");
    }

    #[test]
    fn a_start_inside_an_edge_or_overlapping_edges_are_refused() {
        let clock = Source::steady(false).then(2e-9, 0.5e-9);
        assert!(clock.pwl(3.3, 2e-9).unwrap_err().to_string().contains("inside an edge"));
        let crowded = Source::steady(false).then(2e-9, 0.5e-9).then(2.5e-9, 0.5e-9);
        assert!(crowded.pwl(3.3, 0.0).unwrap_err().to_string().contains("overlaps"));
    }
}
