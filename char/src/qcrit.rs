// The critical-charge bench: each flip-flop's weakest node, struck through its own junctions

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use elstak_layout::Error;

use crate::flipflop::{self, nets, Node, Subckt};
use crate::measure;
use crate::pool::{self, Cores, Interactive, Job};

/// Strike range and bisection resolution. The strike is an ideal current source, and a few pC
/// drive a node tens of volts past the rails, where a hold bounds nothing and a run may stop on
/// its time step, so no strike goes above 1 pC.
pub const LEAST: f64 = 1e-15;
pub const MOST: f64 = 1e-12;
pub const RESOLUTION: f64 = 1.01;
/// Top of the fixed grid that places the bisection's probes. It is the bench's earlier upper
/// charge, above MOST: probes at or above the charge that upset are never run, so it only keeps
/// the probes where earlier runs had them, and with them the figures.
pub const GRID_TOP: f64 = 10e-12;
/// The strike: a double exponential that rises in 50 ps and falls in 200 ps, at 0.5 ns, in a
/// run that ends at 5.5 ns.
pub const RISE: f64 = 50e-12;
pub const FALL: f64 = 200e-12;
pub const STRIKE_AT: f64 = 0.5e-9;
pub const END: f64 = 5.5e-9;
/// How far the charge that the source gave may lie from the charge asked for.
pub const CHARGE_TOLERANCE: f64 = 0.02;
/// Pairs struck side by side at the same least charge; fixed, so that the report does not
/// depend on the number of cores.
pub const ROUND: usize = 2;

/// A clock phase and a stored value. D is held at the other value and RN high.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct State {
    pub clock_high: bool,
    pub stored: bool,
}

pub const STATES: [State; 4] = [
    State { clock_high: false, stored: false },
    State { clock_high: false, stored: true },
    State { clock_high: true, stored: false },
    State { clock_high: true, stored: true },
];

impl State {
    pub fn words(&self) -> String {
        format!("clock {}, {} stored", if self.clock_high { "high" } else { "low" }, u8::from(self.stored))
    }
}

/// A node in a state, with the sense of its strike: true pulls it down through an n+ junction.
#[derive(Clone, Debug, PartialEq)]
pub struct Pair {
    pub node: Node,
    pub state: usize,
    pub down: bool,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Outcome {
    /// no upset at this charge, the least found when the pair was struck
    Above(f64),
    /// the least charge that upsets, to the resolution
    Critical(f64),
}

impl Outcome {
    pub fn words(&self) -> String {
        match self {
            Outcome::Above(charge) => format!("> {}", charge_words(*charge)),
            Outcome::Critical(charge) => charge_words(*charge),
        }
    }
}

pub fn charge_words(charge: f64) -> String {
    if charge >= 1e-12 {
        format!("{:.4} pC", charge * 1e12)
    } else {
        format!("{:.4} fC", charge * 1e15)
    }
}

/// Asks whether a strike of a charge upsets the stored value.
pub trait Oracle {
    fn upsets(&mut self, charge: f64) -> Result<bool, Error>;
}

/// Whether a bracket is narrow enough: its ends within 1%.
pub fn resolved(low: f64, high: f64) -> bool {
    high / low <= RESOLUTION
}

/// The least charge that upsets, by log bisection between 1 fC and `upsets_at`, a charge known
/// to upset, on the probes of the grid from 1 fC to GRID_TOP. A probe at or above `upsets_at`
/// is taken as an upset without a run, so the result does not depend on it except within the
/// last bracket. Returns the upper end of the last bracket, or `upsets_at` where that is lower.
pub fn bisect(oracle: &mut dyn Oracle, upsets_at: f64) -> Result<f64, Error> {
    let (mut low, mut high) = (LEAST, GRID_TOP);
    while !resolved(low, high) {
        let probe = (low * high).sqrt();
        if probe >= upsets_at || oracle.upsets(probe)? {
            high = probe;
        } else {
            low = probe;
        }
    }
    Ok(high.min(upsets_at))
}

/// The charge that the next pair is struck at: the least critical charge so far, or 1 pC
/// before any pair has upset.
pub fn least_so_far(outcomes: &[(Pair, Outcome)]) -> f64 {
    least(outcomes).map_or(MOST, |(charge, _)| charge)
}

/// Refuses a strike outside the bench's range.
pub fn in_range(charge: f64) -> Result<(), Error> {
    if charge >= LEAST && charge <= MOST {
        Ok(())
    } else {
        Err(Error::new(format!("a strike of {charge:e} C is outside the bench's range of {} to {}", charge_words(LEAST), charge_words(MOST))))
    }
}

/// One pair at the least charge so far: struck once, and bisected where it upsets. A pair that
/// holds at 1 pC reads "> 1 pC"; one that upsets only in a window above 1 pC, or that turns
/// back to a hold just below it, is not seen, because the bench strikes nothing higher.
pub fn examine(oracle: &mut dyn Oracle, least: f64) -> Result<Outcome, Error> {
    if !oracle.upsets(least)? {
        return Ok(Outcome::Above(least));
    }
    Ok(Outcome::Critical(bisect(oracle, least)?))
}

/// The least critical charge among outcomes, with its place, or None where none upset.
pub fn least(outcomes: &[(Pair, Outcome)]) -> Option<(f64, &Pair)> {
    let mut found: Option<(f64, &Pair)> = None;
    for (pair, outcome) in outcomes {
        if let Outcome::Critical(charge) = outcome {
            if found.map_or(true, |(best, _)| *charge < best) {
                found = Some((*charge, pair));
            }
        }
    }
    found
}

/// The pairs of a flip-flop: every node in every state where it has the junction that its
/// level exposes, in order of rising capacitance, then name, then state.
pub fn pairs(nodes: &[Node], settled: &[Vec<f64>], vdd: f64) -> Vec<Pair> {
    let mut found = Vec::new();
    for (at, node) in nodes.iter().enumerate() {
        for (state, levels) in settled.iter().enumerate() {
            let down = levels[at] > vdd / 2.0;
            if (down && node.n_diffusion) || (!down && node.p_diffusion) {
                found.push(Pair { node: node.clone(), state, down });
            }
        }
    }
    found.sort_by(|a, b| {
        a.node.capacitance.total_cmp(&b.node.capacitance).then_with(|| a.node.name.cmp(&b.node.name)).then(a.state.cmp(&b.state))
    });
    found
}

/// The deck that settles all four states: D stored and clocked in at 1 ns, CLK low again at
/// 3 ns for the low states, D turned over at 2.5 ns, each net printed at 6 ns.
pub fn settle_deck(header: &str, subckt: &Subckt, vdd: f64) -> String {
    let mut deck = flipflop::top_level(&format!("elstak qcrit: {} settled in four states", subckt.name), header, subckt, vdd, flipflop::TIGHT);
    deck += "v_clk CLK 0 0\nv_d D 0 0\n";
    let _ = writeln!(deck, "v_rn RN 0 {vdd}\n.control");
    let nets = nets(subckt);
    for (at, state) in STATES.iter().enumerate() {
        let stored = if state.stored { vdd } else { 0.0 };
        let other = vdd - stored;
        let clock = if state.clock_high { format!("pwl(0 0 1n 0 1.05n {vdd})") } else { format!("pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)") };
        let _ = writeln!(deck, "alter @v_clk[pwl] = [ {} ]", &clock[4..clock.len() - 1]);
        let _ = writeln!(deck, "alter @v_d[pwl] = [ 0 {stored} 2.5n {stored} 2.55n {other} ]");
        deck += "tran 5p 6n 0 10p\n";
        for (k, net) in nets.iter().enumerate() {
            let _ = writeln!(deck, "let elstak_s{at}_{k} = v({net})[length(time)-1]\nprint elstak_s{at}_{k}");
        }
        deck += "destroy all\n";
    }
    deck += ".endc\n.end\n";
    deck
}

/// Levels of every net in every state, from the settle run's log. Q must hold the stored value.
pub fn settled(log: &str, subckt: &Subckt, vdd: f64) -> Result<Vec<Vec<f64>>, Error> {
    let nets = nets(subckt);
    let q = nets.iter().position(|net| net == "Q").ok_or_else(|| Error::new(format!("{}: no net Q", subckt.name)))?;
    let mut levels = Vec::new();
    for (at, state) in STATES.iter().enumerate() {
        let found = measure::printed(log, &format!("s{at}"), nets.len())?;
        let good = if state.stored { found[q] >= 0.9 * vdd } else { found[q] <= 0.1 * vdd };
        if !good {
            return Err(Error::new(format!("{}: Q is {:.3} V after settling {}", subckt.name, found[q], state.words())));
        }
        levels.push(found);
    }
    Ok(levels)
}

/// The deck of one pair's strikes, which a session drives: inputs held, every net started from
/// its settled level, and a strike source through a 0 V sense source at the node.
pub fn strike_deck(header: &str, subckt: &Subckt, vdd: f64, pair: &Pair, levels: &[f64]) -> Result<String, Error> {
    let names = nets(subckt);
    if !names.contains(&pair.node.name) {
        return Err(Error::new(format!("{} has no node {}", subckt.name, pair.node.name)));
    }
    if levels.len() != names.len() {
        return Err(Error::new(format!("{}: {} levels for {} nets", subckt.name, levels.len(), names.len())));
    }
    let state = STATES[pair.state];
    let title = format!("elstak qcrit: {} {} struck {}, {}", subckt.name, pair.node.name, if pair.down { "down" } else { "up" }, state.words());
    let mut deck = flipflop::top_level(&title, header, subckt, vdd, flipflop::TIGHT);
    let level = |high: bool| if high { vdd } else { 0.0 };
    let _ = writeln!(deck, "v_clk CLK 0 {}\nv_d D 0 {}\nv_rn RN 0 {vdd}", level(state.clock_high), level(!state.stored));
    let node = &pair.node.name;
    if pair.down {
        let _ = writeln!(deck, "v_sense {node} strike 0\ni_strike strike VSS exp(0 0 {STRIKE_AT:e} {RISE:e} {STRIKE_AT:e} {FALL:e})");
    } else {
        let _ = writeln!(deck, "v_sense strike {node} 0\ni_strike VDD strike exp(0 0 {STRIKE_AT:e} {RISE:e} {STRIKE_AT:e} {FALL:e})");
    }
    let ics: Vec<String> = names.iter().zip(levels).map(|(net, volts)| format!("v({net})={volts:.6}")).collect();
    let _ = writeln!(deck, ".ic {}", ics.join(" "));
    deck += ".end\n";
    Ok(deck)
}

/// The peak of the strike source's current for a charge: the double exponential carries
/// I (fall - rise).
pub fn amplitude(charge: f64) -> f64 {
    charge / (FALL - RISE)
}

/// The value of `name = number` among the lines, the first number after the equals sign.
pub fn value(lines: &[String], name: &str) -> Result<f64, Error> {
    for line in lines {
        let Some(rest) = line.trim().strip_prefix(name) else { continue };
        let Some(rest) = rest.trim_start().strip_prefix('=') else { continue };
        let field = rest.split_whitespace().next().unwrap_or("");
        return field.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| Error::new(format!("'{}' has no number", line.trim())));
    }
    Err(Error::new(format!("ngspice printed no {name}")))
}

/// What one strike gave: the charge that passed the sense source, the node's farthest level
/// and Q at the end.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Strike {
    pub injected: f64,
    pub extreme: f64,
    pub q_end: f64,
}

/// Judges a strike: the charge within 2% of that asked for, and Q at the end on a rail, the
/// stored one or the other.
pub fn judge(strike: &Strike, charge: f64, stored: bool, vdd: f64) -> Result<bool, Error> {
    if (strike.injected - charge).abs() > CHARGE_TOLERANCE * charge {
        return Err(Error::new(format!("the source gave {} for {} asked", charge_words(strike.injected), charge_words(charge))));
    }
    let high = strike.q_end >= 0.9 * vdd;
    let low = strike.q_end <= 0.1 * vdd;
    if !high && !low {
        return Err(Error::new(format!("Q ends at {:.3} V, on neither rail: the result is undecided", strike.q_end)));
    }
    Ok(high != stored)
}

/// An interactive ngspice that keeps its models and circuit loaded between strikes.
pub struct Session {
    process: Interactive,
    node: String,
    down: bool,
    stored: bool,
    vdd: f64,
    /// every strike, with the charge asked for
    pub strikes: Vec<(f64, Strike)>,
}

impl Session {
    pub fn start(folder: &Path, deck: &str, spiceinit: &str, ngspice: &str, pair: &Pair, stored: bool, vdd: f64) -> Result<Session, Error> {
        let process = Interactive::start(folder, deck, spiceinit, ngspice)?;
        Ok(Session { process, node: pair.node.name.clone(), down: pair.down, stored, vdd, strikes: Vec::new() })
    }

    /// Sends commands and reads what ngspice prints (see `Interactive::command`).
    pub fn command(&mut self, lines: &[String]) -> Result<Vec<String>, Error> {
        self.process.command(lines)
    }

    /// One strike of `charge`, as measured.
    pub fn strike(&mut self, charge: f64) -> Result<Strike, Error> {
        in_range(charge)?;
        let extreme = if self.down { "minimum" } else { "maximum" };
        let node = &self.node;
        let lines = [
            format!("alter @i_strike[exp] = [ 0 {:e} {STRIKE_AT:e} {RISE:e} {STRIKE_AT:e} {FALL:e} ]", amplitude(charge)),
            format!("tran 2p {END:e} 0 5p"),
            "if length(time) < 2\n  echo ELSTAK-FAIL no time points\nend".to_string(),
            "let elstak_q_end = v(Q)[length(time)-1]".to_string(),
            format!("let elstak_extreme = {extreme}(v({node}))"),
            "print elstak_q_end elstak_extreme".to_string(),
            format!("meas tran elstak_injected integ i(v_sense) from=0 to={END:e}"),
        ];
        let found = self.command(&lines)?;
        if let Some(line) = found.iter().find(|line| line.contains("ELSTAK-FAIL") && !line.contains("echo")) {
            return Err(Error::new(format!("ngspice: {}", line.trim())));
        }
        let strike = Strike {
            injected: value(&found, "elstak_injected")?,
            extreme: value(&found, "elstak_extreme")?,
            q_end: value(&found, "elstak_q_end")?,
        };
        self.strikes.push((charge, strike));
        Ok(strike)
    }
}

impl Oracle for Session {
    fn upsets(&mut self, charge: f64) -> Result<bool, Error> {
        let strike = self.strike(charge)?;
        judge(&strike, charge, self.stored, self.vdd).map_err(|error| Error::new(format!("{} at {}: {error}", self.node, charge_words(charge))))
    }
}

/// What the bench needs of one flip-flop.
pub struct FlipFlop {
    pub subckt: Subckt,
    pub settled: Vec<Vec<f64>>,
}

/// The result for one flip-flop: every pair with its outcome, and every strike it took.
pub struct Study {
    pub name: String,
    pub outcomes: Vec<(Pair, Outcome)>,
    pub strikes: Vec<(Pair, f64, Strike)>,
}

impl Study {
    pub fn least(&self) -> Option<(f64, &Pair)> {
        least(&self.outcomes)
    }

    pub fn runs(&self) -> usize {
        self.strikes.len()
    }

    /// The highest charge struck, or None before any strike.
    pub fn highest(&self) -> Option<f64> {
        self.strikes.iter().map(|(_, charge, _)| *charge).reduce(f64::max)
    }
}

/// Where the bench runs and how.
pub struct Setup {
    pub header: String,
    pub spiceinit: String,
    pub vdd: f64,
    pub folder: PathBuf,
    pub ngspice: String,
}

/// Strikes every pair of one flip-flop, ROUND pairs at a time at the least charge so far.
fn study(setup: &Setup, flipflop: &FlipFlop, cores: &Cores) -> Result<Study, Error> {
    let nodes = flipflop::nodes(&flipflop.subckt);
    let names = nets(&flipflop.subckt);
    let order = pairs(&nodes, &reorder(&names, &nodes, &flipflop.settled)?, setup.vdd);
    let mut outcomes: Vec<(Pair, Outcome)> = Vec::new();
    let mut strikes = Vec::new();
    for round in order.chunks(ROUND) {
        let least_so_far = least_so_far(&outcomes);
        let results: Vec<Result<(Outcome, Vec<(f64, Strike)>), Error>> = std::thread::scope(|scope| {
            let handles: Vec<_> = round
                .iter()
                .map(|pair| {
                    scope.spawn(move || {
                        let _core = cores.take();
                        strike_pair(setup, flipflop, pair, least_so_far)
                    })
                })
                .collect();
            handles.into_iter().map(|handle| handle.join().unwrap_or_else(|_| Err(Error::new("a strike thread panicked")))).collect()
        });
        for (pair, result) in round.iter().zip(results) {
            let (outcome, struck) = result?;
            strikes.extend(struck.into_iter().map(|(charge, strike)| (pair.clone(), charge, strike)));
            outcomes.push((pair.clone(), outcome));
        }
    }
    Ok(Study { name: flipflop.subckt.name.clone(), outcomes, strikes })
}

/// Levels of the strike nodes, in the order of `nodes`, from levels in the order of `names`.
fn reorder(names: &[String], nodes: &[Node], settled: &[Vec<f64>]) -> Result<Vec<Vec<f64>>, Error> {
    let at: Vec<usize> = nodes
        .iter()
        .map(|node| names.iter().position(|name| *name == node.name).ok_or_else(|| Error::new(format!("node {} has no settled level", node.name))))
        .collect::<Result<_, _>>()?;
    Ok(settled.iter().map(|levels| at.iter().map(|&k| levels[k]).collect()).collect())
}

fn strike_pair(setup: &Setup, flipflop: &FlipFlop, pair: &Pair, least_so_far: f64) -> Result<(Outcome, Vec<(f64, Strike)>), Error> {
    let state = STATES[pair.state];
    let deck = strike_deck(&setup.header, &flipflop.subckt, setup.vdd, pair, &flipflop.settled[pair.state])?;
    let folder = setup.folder.join(&flipflop.subckt.name).join(format!("{}.{}", pair.node.name, pair.state));
    let mut session = Session::start(&folder, &deck, &setup.spiceinit, &setup.ngspice, pair, state.stored, setup.vdd)?;
    let outcome = examine(&mut session, least_so_far).map_err(|error| Error::new(format!("{}: {error}", flipflop.subckt.name)))?;
    Ok((outcome, std::mem::take(&mut session.strikes)))
}

/// Settles both flip-flops, checks their function, and strikes both side by side.
pub fn bench(setup: &Setup, plain: &Subckt, stacked: &Subckt, workers: usize) -> Result<(Study, Study), Error> {
    let mut jobs = Vec::new();
    for subckt in [plain, stacked] {
        let folder = setup.folder.join(&subckt.name);
        jobs.push(Job { folder: folder.join("settle"), deck: settle_deck(&setup.header, subckt, setup.vdd), spiceinit: setup.spiceinit.clone() });
        jobs.push(Job {
            folder: folder.join("function"),
            deck: flipflop::function_deck(&setup.header, subckt, setup.vdd),
            spiceinit: setup.spiceinit.clone(),
        });
    }
    pool::run(&jobs, workers, &setup.ngspice)?;
    let mut flipflops = Vec::new();
    for (at, subckt) in [plain, stacked].into_iter().enumerate() {
        flipflop::judge_run(&jobs[2 * at + 1].folder, setup.vdd, &subckt.name)?;
        let log = pool::read(&jobs[2 * at].folder, pool::LOG)?;
        flipflops.push(FlipFlop { subckt: subckt.clone(), settled: settled(&log, subckt, setup.vdd)? });
    }
    let cores = Cores::new(workers);
    let (first, second) = std::thread::scope(|scope| {
        let plain = scope.spawn(|| study(setup, &flipflops[0], &cores));
        let stacked = scope.spawn(|| study(setup, &flipflops[1], &cores));
        let join = |handle: std::thread::ScopedJoinHandle<'_, Result<Study, Error>>| handle.join().unwrap_or_else(|_| Err(Error::new("a study thread panicked")));
        (join(plain), join(stacked))
    });
    Ok((first?, second?))
}

/// The gain and whether it is a lower bound: the stacked flip-flop's least over the plain one's.
pub fn gain(plain: &Study, stacked: &Study) -> Result<(f64, bool), Error> {
    if stacked.strikes.is_empty() {
        return Err(Error::new(format!("no pair of {} was struck, so there is no gain", stacked.name)));
    }
    let (plain_least, _) = plain.least().ok_or_else(|| Error::new(format!("no pair of {} upsets at {}, so there is no gain", plain.name, charge_words(MOST))))?;
    match stacked.least() {
        Some((charge, _)) => Ok((charge / plain_least, false)),
        None => Ok((MOST / plain_least, true)),
    }
}

/// The figures that signoff reads, each "name = number", and the lines that say where they
/// came from.
pub fn summary(plain: &Study, stacked: &Study) -> Result<String, Error> {
    let (gain, bound) = gain(plain, stacked)?;
    let mut text = format!("gain = {gain:.4}\n");
    for (key, study) in [("plain", plain), ("stacked", stacked)] {
        match study.least() {
            Some((charge, pair)) => {
                let _ = writeln!(text, "{key}_least_fc = {:.2}", charge * 1e15);
                let _ = writeln!(
                    text,
                    "* {} least critical charge {} at node {}, {}, struck {}",
                    study.name,
                    charge_words(charge),
                    pair.node.name,
                    STATES[pair.state].words(),
                    if pair.down { "down through an n+ junction" } else { "up through a p+ junction" }
                );
            }
            None => {
                let _ = writeln!(text, "* {}: no pair upsets at {}", study.name, charge_words(MOST));
            }
        }
        let _ = writeln!(text, "{key}_runs = {}", study.runs());
        if let Some(highest) = study.highest() {
            let _ = writeln!(text, "{key}_highest_strike_fc = {:.2}", highest * 1e15);
        }
    }
    if bound {
        let _ = writeln!(text, "gain_is_bound = 1\n* the gain is a lower bound: {} over {}'s least", charge_words(MOST), plain.name);
    }
    Ok(text)
}

/// Every strike in the order it ran within its pair: the charge asked for and passed, the
/// node's farthest level, Q at the end and what it means.
pub fn record(study: &Study, vdd: f64) -> String {
    let mut text = String::new();
    for (pair, charge, strike) in &study.strikes {
        let sense = if pair.down { "down" } else { "up" };
        let verdict = match judge(strike, *charge, STATES[pair.state].stored, vdd) {
            Ok(true) => "upset".to_string(),
            Ok(false) => "held".to_string(),
            Err(error) => error.to_string(),
        };
        let _ = writeln!(
            text,
            "{} {:<10} {:<22} {:<5} {:>12}  passed {:>12}  node {:>8.3} V  Q {:>6.3} V  {verdict}",
            study.name,
            pair.node.name,
            STATES[pair.state].words(),
            sense,
            charge_words(*charge),
            charge_words(strike.injected),
            strike.extreme,
            strike.q_end
        );
    }
    text
}

/// Every pair and its outcome, one line each, for the report.
pub fn table(study: &Study) -> String {
    let mut text = String::new();
    for (pair, outcome) in &study.outcomes {
        let sense = if pair.down { "down" } else { "up" };
        let _ = writeln!(text, "{} {:<10} {:<22} {:<5} {}", study.name, pair.node.name, STATES[pair.state].words(), sense, outcome.words());
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Upsets at and above a threshold, and counts its runs.
    struct Threshold {
        at: f64,
        runs: usize,
    }

    impl Oracle for Threshold {
        fn upsets(&mut self, charge: f64) -> Result<bool, Error> {
            self.runs += 1;
            Ok(charge >= self.at)
        }
    }

    #[test]
    fn a_bracket_of_one_percent_stops_and_one_just_past_it_goes_on() {
        assert!(resolved(100e-15, 101e-15));
        assert!(!resolved(100e-15, 101.01e-15));
    }

    #[test]
    fn bisects_to_one_percent_in_at_most_ten_runs() {
        for at in [1.3e-15, 96e-15, 100.9e-15, 0.22e-12, 0.99e-12, 1e-12] {
            let mut oracle = Threshold { at, runs: 0 };
            let found = bisect(&mut oracle, MOST).unwrap();
            assert!(found >= at && found <= at * RESOLUTION, "{at:e} gave {found:e}");
            assert!(oracle.runs <= 10, "{} runs", oracle.runs);
        }
    }

    #[test]
    fn a_known_upset_saves_runs_and_changes_nothing() {
        let mut full = Threshold { at: 50e-15, runs: 0 };
        let mut short = Threshold { at: 50e-15, runs: 0 };
        assert_eq!(bisect(&mut full, MOST).unwrap(), bisect(&mut short, 60e-15).unwrap());
        assert!(short.runs < full.runs);
    }

    #[test]
    fn a_pair_that_never_upsets_reads_above_one_pc() {
        let mut oracle = Threshold { at: f64::INFINITY, runs: 0 };
        let outcome = examine(&mut oracle, MOST).unwrap();
        assert_eq!(outcome, Outcome::Above(MOST));
        assert_eq!(outcome.words(), "> 1.0000 pC");
        assert_eq!(oracle.runs, 1);
    }

    /// Upsets only inside a window of charge, as DFFR_S1's CN does from 240 fC to past 5 pC,
    /// and keeps the highest charge it was asked for.
    struct Window {
        from: f64,
        to: f64,
        highest: f64,
    }

    impl Oracle for Window {
        fn upsets(&mut self, charge: f64) -> Result<bool, Error> {
            self.highest = self.highest.max(charge);
            Ok(charge >= self.from && charge <= self.to)
        }
    }

    fn window(from: f64, to: f64) -> (Outcome, f64) {
        let mut oracle = Window { from, to, highest: 0.0 };
        let outcome = examine(&mut oracle, least_so_far(&[])).unwrap();
        (outcome, oracle.highest)
    }

    #[test]
    fn a_window_past_one_pc_bisects_to_its_lower_end() {
        for to in [6.5e-12, 1e-12] {
            let (outcome, highest) = window(240e-15, to);
            let Outcome::Critical(found) = outcome else { panic!("240 fC to {to:e} C read {}", outcome.words()) };
            assert!(found >= 240e-15 && found <= 240e-15 * RESOLUTION, "240 fC to {to:e} C gave {found:e}");
            assert!(highest <= MOST, "struck at {highest:e} C");
        }
    }

    #[test]
    fn a_result_is_never_above_the_charge_that_upset() {
        for (from, start) in [(0.999e-12, MOST), (0.499e-12, 0.5e-12), (0.5e-12, 0.5e-12)] {
            let mut oracle = Window { from, to: f64::INFINITY, highest: 0.0 };
            let outcome = examine(&mut oracle, start).unwrap();
            let Outcome::Critical(found) = outcome else { panic!("{from:e} C read {}", outcome.words()) };
            assert!(found >= from && found <= start && found <= from * RESOLUTION, "{from:e} C from {start:e} C gave {found:e}");
            assert_eq!(oracle.highest, start);
        }
    }

    #[test]
    fn a_window_wholly_above_one_pc_reads_above_one_pc() {
        let (outcome, highest) = window(4e-12, 5.5e-12);
        assert_eq!(outcome, Outcome::Above(MOST));
        assert_eq!(outcome.words(), "> 1.0000 pC");
        assert_eq!(highest, MOST);
    }

    /// The limit of the method: a pair that upsets from 240 fC but holds again just below 1 pC
    /// reads "> 1 pC", because the bench rests on no pair turning back below 1 pC.
    #[test]
    fn a_window_that_ends_just_below_one_pc_is_not_seen() {
        let (outcome, highest) = window(240e-15, 0.99e-12);
        assert_eq!(outcome, Outcome::Above(MOST));
        assert_eq!(highest, MOST);
    }

    #[test]
    fn the_first_strike_is_at_one_pc_and_later_ones_at_the_least_so_far() {
        assert_eq!(least_so_far(&[]), 1e-12);
        let a = (pair("SA", 1.0), Outcome::Critical(240e-15));
        let b = (pair("MA", 2.0), Outcome::Critical(120e-15));
        let c = (pair("CN", 3.0), Outcome::Above(MOST));
        assert_eq!(least_so_far(&[a.clone(), b.clone(), c.clone()]), 120e-15);
        assert_eq!(least_so_far(&[c.clone(), b, a]), 120e-15);
        assert_eq!(least_so_far(&[c]), MOST);
    }

    #[test]
    fn no_strike_goes_past_one_pc_or_below_one_fc() {
        assert!(in_range(MOST).is_ok());
        assert!(in_range(LEAST).is_ok());
        assert!(in_range(MOST * 1.0001).unwrap_err().to_string().contains("outside the bench's range"));
        assert!(in_range(LEAST * 0.9999).is_err());
        assert!(in_range(-1e-13).is_err());
        assert!(in_range(f64::NAN).is_err());
    }

    fn pair(name: &str, capacitance: f64) -> Pair {
        Pair { node: Node { name: name.into(), n_diffusion: true, p_diffusion: true, capacitance }, state: 0, down: true }
    }

    #[test]
    fn the_least_wins_in_either_order() {
        let a = (pair("SA", 1.0), Outcome::Critical(120e-15));
        let b = (pair("MA", 2.0), Outcome::Critical(96e-15));
        let c = (pair("Q", 3.0), Outcome::Above(96e-15));
        assert_eq!(least(&[a.clone(), b.clone(), c.clone()]).unwrap().1.node.name, "MA");
        assert_eq!(least(&[b.clone(), a.clone(), c.clone()]).unwrap().1.node.name, "MA");
        assert!(least(&[c]).is_none());
    }

    #[test]
    fn pairs_follow_junctions_and_capacitance() {
        let nodes = vec![
            Node { name: "MN1".into(), n_diffusion: true, p_diffusion: false, capacitance: 2e-15 },
            Node { name: "SA".into(), n_diffusion: true, p_diffusion: true, capacitance: 1e-15 },
        ];
        let settled = vec![vec![0.0, 3.3], vec![3.3, 0.0], vec![0.1, 3.3], vec![3.2, 0.0]];
        let found = pairs(&nodes, &settled, 3.3);
        let words: Vec<(String, usize, bool)> = found.iter().map(|pair| (pair.node.name.clone(), pair.state, pair.down)).collect();
        let expected = [("SA", 0, true), ("SA", 1, false), ("SA", 2, true), ("SA", 3, false), ("MN1", 1, true), ("MN1", 3, true)];
        assert_eq!(words, expected.map(|(name, state, down)| (name.to_string(), state, down)));
    }

    #[test]
    fn a_strike_is_judged_by_its_charge_and_where_q_ends() {
        let strike = |injected: f64, q_end: f64| Strike { injected, extreme: 0.0, q_end };
        assert!(judge(&strike(100e-15, 0.0), 100e-15, true, 3.3).unwrap());
        assert!(!judge(&strike(100e-15, 3.3), 100e-15, true, 3.3).unwrap());
        assert!(judge(&strike(102e-15, 3.3), 100e-15, false, 3.3).unwrap());
        assert!(judge(&strike(102.1e-15, 3.3), 100e-15, false, 3.3).is_err());
        assert!(judge(&strike(97.9e-15, 3.3), 100e-15, false, 3.3).is_err());
        assert!(judge(&strike(100e-15, 1.65), 100e-15, false, 3.3).unwrap_err().to_string().contains("undecided"));
    }

    #[test]
    fn reads_printed_values_and_refuses_garble() {
        let lines: Vec<String> = ["ngspice 5 -> print elstak_q_end", "elstak_q_end = 3.299e+00", "elstak_injected     =  1.00002e-11 from=  0.0e+00 to=  5.5e-09"]
            .iter()
            .map(|line| line.to_string())
            .collect();
        assert_eq!(value(&lines, "elstak_q_end").unwrap(), 3.299);
        assert_eq!(value(&lines, "elstak_injected").unwrap(), 1.00002e-11);
        assert!(value(&lines, "elstak_extreme").unwrap_err().to_string().contains("printed no"));
        assert!(value(&["elstak_q_end = nan".to_string()], "elstak_q_end").is_err());
        assert!(value(&["elstak_q_end = 3.2x".to_string()], "elstak_q_end").is_err());
    }

    #[test]
    fn a_strike_deck_holds_d_opposite_the_stored_value() {
        let subckt = crate::flipflop::parse(
            ".subckt DFFR_X CLK D RN Q VDD VSS\nXN1 Q D VSS VSS sg13_hv_nmos w=1u l=0.45u\nXP1 Q CLK VDD VDD sg13_hv_pmos w=2u l=0.45u\n.ends\n",
            "DFFR_X",
            "latch",
        )
        .unwrap();
        let node = crate::flipflop::nodes(&subckt).remove(0);
        for (state, d, clock) in [(0, "3.3", "0"), (1, "0", "0"), (2, "3.3", "3.3"), (3, "0", "3.3")] {
            let pair = Pair { node: node.clone(), state, down: true };
            let deck = strike_deck("* models", &subckt, 3.3, &pair, &vec![1.0; nets(&subckt).len()]).unwrap();
            assert!(deck.contains(&format!("v_clk CLK 0 {clock}\nv_d D 0 {d}\nv_rn RN 0 3.3")), "{deck}");
        }
        let settle = settle_deck("* models", &subckt, 3.3);
        // stored 1: D high until 2.5 ns, then low
        assert!(settle.contains("alter @v_d[pwl] = [ 0 3.3 2.5n 3.3 2.55n 0 ]"));
    }

    #[test]
    fn the_amplitude_carries_the_charge() {
        assert!((amplitude(150e-15) - 1e-3).abs() < 1e-12);
    }

    /// A study of one pair struck at these charges, whose Q ended on the other rail from
    /// 100 fC up.
    fn study(name: &str, outcome: Outcome, charges: &[f64]) -> Study {
        let strikes = charges
            .iter()
            .map(|&charge| (pair("SA", 1.0), charge, Strike { injected: charge, extreme: 0.0, q_end: if charge >= 100e-15 { 3.3 } else { 0.0 } }))
            .collect();
        Study { name: name.into(), outcomes: vec![(pair("SA", 1.0), outcome)], strikes }
    }

    #[test]
    fn the_gain_of_a_stacked_flip_flop_that_never_upsets_is_a_bound() {
        let plain = study("DFFR_N1", Outcome::Critical(100e-15), &[MOST, 31.6e-15, 178e-15, 75e-15, 100e-15]);
        let stacked = study("DFFR_S1", Outcome::Above(MOST), &[MOST]);
        let (value, bound) = gain(&plain, &stacked).unwrap();
        assert!((value - 10.0).abs() < 1e-9 && bound);
        let text = summary(&plain, &stacked).unwrap();
        assert!(text.contains("gain_is_bound = 1") && text.contains("a lower bound: 1.0000 pC over DFFR_N1's least"), "{text}");
        let upsets = study("DFFR_S1", Outcome::Critical(121e-15), &[MOST, 121e-15]);
        let (value, bound) = gain(&plain, &upsets).unwrap();
        assert!((value - 1.21).abs() < 1e-12 && !bound);
        assert!(gain(&stacked, &upsets).is_err());
    }

    #[test]
    fn a_stacked_flip_flop_without_a_strike_has_no_gain() {
        let plain = study("DFFR_N1", Outcome::Critical(100e-15), &[MOST, 100e-15]);
        let none = Study { name: "DFFR_S1".into(), outcomes: Vec::new(), strikes: Vec::new() };
        assert!(gain(&plain, &none).unwrap_err().to_string().contains("no pair of DFFR_S1 was struck"));
    }

    #[test]
    fn the_highest_strike_is_found_in_either_order_and_recorded() {
        let rising = study("DFFR_N1", Outcome::Critical(100e-15), &[31.6e-15, MOST, 100e-15]);
        let falling = study("DFFR_N1", Outcome::Critical(100e-15), &[MOST, 100e-15, 31.6e-15]);
        assert_eq!(rising.highest(), Some(MOST));
        assert_eq!(falling.highest(), Some(MOST));
        assert_eq!(rising.runs(), 3);
        let none = Study { name: "DFFR_S1".into(), outcomes: Vec::new(), strikes: Vec::new() };
        assert_eq!(none.highest(), None);
        let text = summary(&rising, &study("DFFR_S1", Outcome::Critical(121e-15), &[MOST, 121e-15])).unwrap();
        assert!(text.contains("plain_highest_strike_fc = 1000.00\n"), "{text}");
        // stored 0: Q at 3.3 V is an upset, Q at 0 V a hold
        let lines: Vec<String> = record(&rising, 3.3).lines().map(str::to_string).collect();
        assert_eq!(lines.len(), 3);
        assert!(lines[0].contains("31.6000 fC") && lines[0].ends_with("held"), "{}", lines[0]);
        assert!(lines[1].contains("1.0000 pC") && lines[1].ends_with("upset"), "{}", lines[1]);
    }
}
