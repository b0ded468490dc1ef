// Flip-flop characterisation: the constraints, the arcs, the pins and the leakage

use std::fmt::Write;
use std::path::Path;

use elstak_layout::Error;

use crate::constraint::{self, within_push_out, Trial, PUSH_OUT, REMOVAL_LEVEL, REMOVAL_WAIT, SETUP_PUSH_OUT};
use crate::flipflop::{self, nets, Subckt};
use crate::history::{deck, session, snapshot_deck, snapshot_lines, wave_lines, Context, History, Source, BEFORE, CONSTRAINT_LOAD, FIRST, HIGH, LOW, SETTLE_SLEW};
use crate::measure::{self, ramp, Edge, Grid, Probes, Table};
use crate::pool::{self, Interactive};
use crate::pulse::{self, Pulse, Widths, PULSES};
use crate::wave::Wave;




/// What a constraint run measures.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Check {
    /// D's edge before the clock edge
    Setup,
    /// D's return after the clock edge, with its arriving edge at the setup value
    Hold,
    /// RN's release before the clock edge
    Recovery,
    /// RN's release after the clock edge
    Removal,
}

impl Check {
    /// How much CLK to Q may grow over its ample-margin value where the constraint is met:
    /// setup and hold share one 10% contour, setup taking 5% with D staying and the hold, with
    /// D arriving at that setup, the rest. Removal reads no push-out.
    pub fn push_out(&self) -> f64 {
        match self {
            Check::Setup => SETUP_PUSH_OUT,
            Check::Hold | Check::Recovery | Check::Removal => PUSH_OUT,
        }
    }

    pub fn words(&self) -> &'static str {
        match self {
            Check::Setup => "setup",
            Check::Hold => "hold",
            Check::Recovery => "recovery",
            Check::Removal => "removal",
        }
    }
}

/// Margin of a bracket's top beyond the ramps.
pub const TOP: f64 = 1.5e-9;
/// Margin of a bracket's bottom beyond the ramps, on the side that must miss.
pub const BOTTOM: f64 = 0.3e-9;
/// A hold bracket that does not meet at its top doubles, up to this width.
pub const HOLD_MOST: f64 = 16e-9;

/// One table point of one constraint, and the times that its runs share. `rises` is the
/// sense of the edge that the constraint names: D's edge for setup, D's return for hold,
/// RN's release (always rising) for recovery and removal.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub check: Check,
    pub rises: bool,
    /// slew of D or RN, and of CLK
    pub data_slew: f64,
    pub clock_slew: f64,
}

impl Point {
    fn clock_ramp(&self) -> f64 {
        ramp(self.clock_slew)
    }

    fn data_ramp(&self) -> f64 {
        ramp(self.data_slew)
    }

    /// 50% times of the first rising, the falling and the measured rising clock edge.
    /// The earlier clock edges take SETTLE_SLEW, the measured one the point's clock slew.
    pub fn clock_times(&self) -> (f64, f64, f64) {
        let settle = ramp(SETTLE_SLEW);
        let first = FIRST + settle / 2.0;
        let fall = first + HIGH + settle;
        let edge = fall + settle / 2.0 + LOW + self.clock_ramp() / 2.0 + self.data_ramp();
        (first, fall, edge)
    }

    fn clock(&self) -> Source {
        let (first, fall, edge) = self.clock_times();
        Source::steady(false).then(first, SETTLE_SLEW).then(fall, SETTLE_SLEW).then(edge, self.clock_slew)
    }

    /// The bracket of offsets, the end that must miss and the end that must meet.
    pub fn bracket(&self, setup: f64) -> (f64, f64) {
        let ramps = self.clock_ramp() / 2.0 + self.data_ramp() / 2.0;
        match self.check {
            Check::Setup | Check::Recovery => (-(ramps + BOTTOM), TOP + ramps),
            // the return may start no sooner than the arriving edge ends
            Check::Hold => {
                let missed = self.data_ramp() - setup + 1e-12;
                (missed, (ramps + TOP).max(missed + TOP))
            }
            Check::Removal => (-(ramps + TOP), ramps + BOTTOM),
        }
    }

    /// The offset of the edge that leaves ample margin: just after the falling clock edge.
    pub fn ample(&self) -> f64 {
        let (_, fall, edge) = self.clock_times();
        edge - (fall + ramp(SETTLE_SLEW) / 2.0 + BEFORE + self.data_ramp() / 2.0)
    }

    /// The inputs of a run: `offset` places the named edge, None leaves it out; `setup` places
    /// a hold run's arriving edge.
    pub fn history(&self, offset: Option<f64>, setup: f64, load: f64) -> History {
        let (_, _, edge) = self.clock_times();
        let (slew, clk) = (self.data_slew, self.clock());
        let (d, rn) = match self.check {
            Check::Setup => {
                let d = Source::steady(!self.rises);
                (offset.map_or(d.clone(), |offset| d.clone().then(edge - offset, slew)), Source::steady(true))
            }
            Check::Hold => {
                // D arrives with the other sense at the setup value and returns at the offset
                let d = Source::steady(self.rises).then(edge - setup, slew);
                (offset.map_or(d.clone(), |offset| d.clone().then(edge + offset, slew)), Source::steady(true))
            }
            Check::Recovery => {
                let rn = Source::steady(false);
                (Source::steady(true), offset.map_or(rn.clone(), |offset| rn.clone().then(edge - offset, slew)))
            }
            Check::Removal => {
                let rn = Source::steady(false);
                (Source::steady(true), offset.map_or(rn.clone(), |offset| rn.clone().then(edge + offset, slew)))
            }
        };
        History { clk, d, rn, load }
    }

    /// Where a point's short runs start: before the first edge that any of them moves, and
    /// before the measured clock edge.
    pub fn snapshot_at(&self, setup: f64) -> f64 {
        let (_, _, edge) = self.clock_times();
        let (missed, met) = self.bracket(setup);
        let earliest = match self.check {
            Check::Setup | Check::Recovery => edge - met,
            Check::Hold => edge - setup,
            Check::Removal => edge + missed,
        };
        (earliest - self.data_ramp() / 2.0).min(edge - self.clock_ramp() / 2.0) - BEFORE
    }

    /// Whether Q rises at the measured clock edge.
    pub fn q_rises(&self) -> bool {
        match self.check {
            Check::Setup => self.rises,
            Check::Hold => !self.rises,
            Check::Recovery | Check::Removal => true,
        }
    }
}


/// CLK to Q of the measured edge in a run whose times count from `shift`: from CLK's 50%
/// point to Q's first 50% crossing in the sense asked, or None where Q never crosses. A run
/// without CLK's edge is an error, never a miss.
pub fn clock_to_q(wave: &Wave, point: &Point, shift: f64, vdd: f64) -> Result<Option<f64>, Error> {
    let (_, _, edge) = point.clock_times();
    let after = (edge - point.clock_ramp() - shift).max(0.0);
    let clock = wave.crossing("v(clk)", vdd / 2.0, true, after)?;
    wave.column("v(q)")?;
    Ok(wave.crossing("v(q)", vdd / 2.0, point.q_rises(), clock).ok().map(|q| q - clock))
}

/// Whether a run meets its point's constraint: CLK to Q within the push-out over `ample`, or
/// for removal, Q below 10% of VDD from the run's start to its end.
pub fn judge(wave: &Wave, point: &Point, shift: f64, vdd: f64, ample: f64) -> Result<bool, Error> {
    match point.check {
        Check::Removal => {
            let (_, _, edge) = point.clock_times();
            let wanted = edge + REMOVAL_WAIT * ample - shift;
            if wave.end() < wanted * (1.0 - 1e-9) {
                return Err(Error::new(format!("the removal run stops at {:e} s, short of {wanted:e} s", wave.end())));
            }
            Ok(wave.column("v(q)")?.iter().all(|&q| q < REMOVAL_LEVEL * vdd))
        }
        _ => Ok(within_push_out(clock_to_q(wave, point, shift, vdd)?, ample, point.check.push_out())),
    }
}

/// Time that a run lasts past the latest Q crossing that meets.
pub const RUN_GUARD: f64 = 10e-12;

/// Where a point's runs end: just past the push-out, which is all that the judge reads, or at
/// REMOVAL_WAIT times the ample CLK to Q for removal.
pub fn run_end(point: &Point, ample: f64) -> f64 {
    let (_, _, edge) = point.clock_times();
    match point.check {
        Check::Removal => edge + REMOVAL_WAIT * ample,
        _ => edge + (1.0 + point.check.push_out()) * ample + RUN_GUARD,
    }
}

/// The history that gives a point its ample-margin CLK to Q: the named edge just after the
/// falling clock edge, and for hold the arriving edge there with no return. Removal shares
/// recovery's.
pub fn ample_history(point: &Point) -> History {
    match point.check {
        Check::Setup | Check::Recovery => point.history(Some(point.ample()), 0.0, CONSTRAINT_LOAD),
        Check::Hold => {
            let arriving = Point { check: Check::Setup, rises: !point.rises, ..point.clone() };
            arriving.history(Some(arriving.ample()), 0.0, CONSTRAINT_LOAD)
        }
        Check::Removal => {
            let recovery = Point { check: Check::Recovery, ..point.clone() };
            recovery.history(Some(recovery.ample()), 0.0, CONSTRAINT_LOAD)
        }
    }
}

/// The point whose measured edge the ample run places, for reading its CLK to Q.
fn ample_point(point: &Point) -> Point {
    match point.check {
        Check::Hold => Point { check: Check::Setup, rises: !point.rises, ..point.clone() },
        Check::Removal => Point { check: Check::Recovery, ..point.clone() },
        _ => point.clone(),
    }
}

/// The batch deck of families of points, each a family's point and snapshot time: for the
/// K-th, the snapshot of the history that its points share up to there, keyed sK, then its
/// ample run into `ample_file(K)`.
pub fn settle_deck(header: &str, subckt: &Subckt, vdd: f64, families: &[(Point, f64)]) -> Result<String, Error> {
    let title = format!("elstak char: {} constraint families settled", subckt.name);
    let mut text = deck(&title, header, subckt, vdd, flipflop::TIGHT, None)?;
    text += ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=10\n";
    for (at, (point, snapshot)) in families.iter().enumerate() {
        let mut lines = snapshot_lines(subckt, &point.history(None, 0.0, CONSTRAINT_LOAD), vdd, *snapshot, &format!("s{at}"))?;
        let (_, _, edge) = point.clock_times();
        lines.extend(wave_lines(&ample_history(point), vdd, 0.0, edge + AMPLE_WAIT, &ample_file(at))?);
        text += &lines.join("\n");
        text.push('\n');
    }
    text += ".endc\n.end\n";
    Ok(text)
}

/// How long an ample run lasts past its clock edge's 50% point: CLK to Q of DFFR_S1 with ample
/// margin is at most 2.6 ns at ss and 10 fF, and a Q that has not crossed by then is an error.
pub const AMPLE_WAIT: f64 = 4e-9;

/// The waveform file of a family's ample run.
pub fn ample_file(family: usize) -> String {
    format!("ample{family}.txt")
}

/// The ample-margin CLK to Q from a point's settle run; a Q that does not switch is an error.
pub fn ample_clock_to_q(wave: &Wave, point: &Point, vdd: f64) -> Result<f64, Error> {
    let arriving = ample_point(point);
    clock_to_q(wave, &arriving, 0.0, vdd)?
        .ok_or_else(|| Error::new(format!("Q does not switch at the clock edge with ample margin ({} run)", arriving.check.words())))
}

/// A point's short runs in one ngspice, each from the snapshot.
pub struct Runs {
    pub process: Interactive,
    pub point: Point,
    /// where the runs start in the history: the snapshot's time
    pub shift: f64,
    pub setup: f64,
    pub ample: f64,
    pub vdd: f64,
    pub folder: std::path::PathBuf,
    /// every run in order
    pub trials: Vec<Ran>,
}

/// One run of a bisection: its offset, CLK to Q where Q crossed before the run ended (never
/// for removal), and whether it met.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Ran {
    pub offset: f64,
    pub clock_to_q: Option<f64>,
    pub met: bool,
}

impl Runs {
    pub fn start(folder: &Path, header: &str, spiceinit: &str, ngspice: &str, subckt: &Subckt, levels: &[f64], point: &Point, shift: f64, setup: f64, ample: f64, vdd: f64) -> Result<Runs, Error> {
        let title = format!("elstak char: {} {} from a snapshot", subckt.name, point.check.words());
        let process = session(folder, &title, header, spiceinit, ngspice, subckt, vdd, Some(levels))?;
        Ok(Runs { process, point: point.clone(), shift, setup, ample, vdd, folder: folder.to_path_buf(), trials: Vec::new() })
    }
}

impl Trial for Runs {
    fn meets(&mut self, offset: f64) -> Result<bool, Error> {
        let shift = self.shift;
        let history = self.point.history(Some(offset), self.setup, CONSTRAINT_LOAD);
        let file = format!("t{}.txt", self.trials.len());
        self.process.command(&wave_lines(&history, self.vdd, shift, run_end(&self.point, self.ample), &file)?)?;
        let place = self.folder.join(&file).display().to_string();
        let wave = Wave::parse(&pool::read(&self.folder, &file)?, &place)?;
        let here = |error: Error| Error::new(format!("{place}: {error}"));
        let met = judge(&wave, &self.point, shift, self.vdd, self.ample).map_err(here)?;
        let clock_to_q = match self.point.check {
            Check::Removal => None,
            _ => clock_to_q(&wave, &self.point, shift, self.vdd).map_err(here)?,
        };
        self.trials.push(Ran { offset, clock_to_q, met });
        Ok(met)
    }
}

/// The three families of constraint points at one slew pair: each shares its history up to
/// its snapshot, and its ample run. D rising holds setup of a rising D and hold of a falling
/// return, whose arriving edge rises; D falling the other two; RN released holds recovery
/// and removal.
pub fn families(data_slew: f64, clock_slew: f64) -> [(Point, f64); 3] {
    let point = |check, rises| Point { check, rises, data_slew, clock_slew };
    let setup_rise = point(Check::Setup, true);
    let setup_fall = point(Check::Setup, false);
    let recovery = point(Check::Recovery, true);
    let removal = point(Check::Removal, true);
    let reset_at = recovery.snapshot_at(0.0).min(removal.snapshot_at(0.0));
    [(setup_rise.clone(), setup_rise.snapshot_at(0.0)), (setup_fall.clone(), setup_fall.snapshot_at(0.0)), (recovery, reset_at)]
}

/// The family of a point: 0 for D rising first, 1 for D falling first, 2 for RN.
pub fn family_of(point: &Point) -> usize {
    match point.check {
        Check::Setup => usize::from(!point.rises),
        Check::Hold => usize::from(point.rises),
        Check::Recovery | Check::Removal => 2,
    }
}


/// The constraints at one slew pair: setup of D rising and falling, recovery, removal, then
/// hold of D returning rising and falling, each bisected from its family's snapshot. Returns
/// them in the order of CONSTRAINTS.
pub fn constraint_point(context: &Context, data_slew: f64, clock_slew: f64) -> Result<Vec<f64>, Error> {
    let place = format!("{} at data slew {:.3} ns, clock slew {:.3} ns", context.subckt.name, data_slew * 1e9, clock_slew * 1e9);
    let here = |error: Error| Error::new(format!("{place}: {error}"));
    let folder = context.folder.join(format!("d{:.0}_c{:.0}", data_slew * 1e12, clock_slew * 1e12));
    let families = families(data_slew, clock_slew);
    let job = pool::Job { folder: folder.join("settle"), deck: settle_deck(context.header, context.subckt, context.vdd, &families)?, spiceinit: context.spiceinit.to_string() };
    pool::run_one(&job, context.ngspice).map_err(here)?;
    let log = pool::read(&job.folder, pool::LOG)?;
    let mut settled = Vec::new();
    for (at, (point, shift)) in families.iter().enumerate() {
        let levels = measure::printed(&log, &format!("s{at}"), nets(context.subckt).len()).map_err(here)?;
        let file = ample_file(at);
        let place = job.folder.join(&file).display().to_string();
        let wave = Wave::parse(&pool::read(&job.folder, &file)?, &place)?;
        let ample = ample_clock_to_q(&wave, point, context.vdd).map_err(|error| Error::new(format!("{place}: {error}")))?;
        settled.push((levels, *shift, ample));
    }
    // one ngspice for each family, which its checks share
    let mut sessions = Vec::new();
    for (at, ((point, _), (levels, shift, ample))) in families.iter().zip(&settled).enumerate() {
        let runs = Runs::start(&folder.join(format!("runs{at}")), context.header, context.spiceinit, context.ngspice, context.subckt, levels, point, *shift, 0.0, *ample, context.vdd)
            .map_err(here)?;
        sessions.push(runs);
    }
    let mut found: Vec<f64> = Vec::new();
    for (check, rises) in CONSTRAINTS.iter() {
        let point = Point { check: *check, rises: *rises, data_slew, clock_slew };
        // a hold run's data arrives at the setup of the arriving edge's sense
        let setup = match check {
            Check::Hold => found[if *rises { 1 } else { 0 }],
            _ => 0.0,
        };
        let name = format!("{}_{}", check.words(), if *rises { "rise" } else { "fall" });
        let runs = &mut sessions[family_of(&point)];
        runs.point = point.clone();
        runs.setup = setup;
        // removal mirrors recovery closely, which narrows its bracket
        let guess = match check {
            Check::Removal => Some(-found[2]),
            _ => None,
        };
        let value = bisect_check(runs, &point, setup, guess).map_err(|error| Error::new(format!("{place}: {name}: {error}")))?;
        if *check == Check::Hold {
            constraint::full_window(setup, value, ramp(data_slew)).map_err(|error| Error::new(format!("{place}: {name}: {error}")))?;
        }
        found.push(value);
    }
    Ok(found)
}

/// How far on either side of a guess a bisection's first bracket reaches.
pub const GUESS_SPREAD: f64 = 16e-12;

/// Bisects one constraint of a point with `trial`, which runs the point's history with
/// `setup` placing a hold's arriving edge; a `guess` starts the bracket near it.
pub fn bisect_check(trial: &mut dyn Trial, point: &Point, setup: f64, guess: Option<f64>) -> Result<f64, Error> {
    let hold = point.check == Check::Hold;
    let (missed, met) = point.bracket(setup);
    match (hold, guess) {
        (false, None) => constraint::bisect(trial, missed, met),
        (false, Some(guess)) => constraint::bisect_near(trial, guess, GUESS_SPREAD, missed, met),
        // a later return moves no edge before the snapshot, so a hold's top can grow; a return
        // that starts as the arriving edge ends, the earliest that the runs place, and already
        // holds gives the hold
        (true, None) => {
            let (met, _) = constraint::raise_top(trial, met, met - missed, missed + HOLD_MOST)?;
            if trial.meets(missed)? {
                return Ok(missed);
            }
            constraint::narrow(trial, missed, met)
        }
        (true, Some(guess)) => match constraint::bisect_near(trial, guess, GUESS_SPREAD, missed, missed + HOLD_MOST) {
            Err(error) if error.to_string().contains("met at the bracket's bottom") => Ok(missed),
            found => found,
        },
    }
}

/// The constraints of a point, in the order that `constraint_point` returns them: setup
/// before the holds, whose arriving edges stand at the setup values.
pub const CONSTRAINTS: [(Check, bool); 6] =
    [(Check::Setup, true), (Check::Setup, false), (Check::Recovery, true), (Check::Removal, true), (Check::Hold, true), (Check::Hold, false)];

/// The slews of the constraint tables, for data and clock alike: the first, middle and last
/// slews of the library's index.
pub fn constraint_slews(grid: &Grid) -> Vec<f64> {
    let count = grid.slews.len();
    vec![grid.slews[0], grid.slews[count / 2], grid.slews[count - 1]]
}

/// The edges of a flip-flop's output that its arcs measure.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Arc {
    /// CLK to Q, Q rising or falling
    Clock { q_rises: bool },
    /// RN to Q, Q cleared from 1, with CLK and D held at these levels
    Clear { clock: bool, d: bool },
}

impl Arc {
    /// The CLK to Q arcs, then the clear in each side state: CLK low with D at 1 and at 0, and
    /// CLK high, where the clear must pass the master first.
    pub const ALL: [Arc; 5] = [
        Arc::Clock { q_rises: true },
        Arc::Clock { q_rises: false },
        Arc::Clear { clock: false, d: true },
        Arc::Clear { clock: false, d: false },
        Arc::Clear { clock: true, d: false },
    ];

    pub fn key(&self) -> String {
        match self {
            Arc::Clock { q_rises: true } => "clk_rise".to_string(),
            Arc::Clock { q_rises: false } => "clk_fall".to_string(),
            Arc::Clear { clock, d } => format!("rn_fall_c{}_d{}", u8::from(*clock), u8::from(*d)),
        }
    }

    pub fn input(&self) -> &'static str {
        match self {
            Arc::Clock { .. } => "CLK",
            Arc::Clear { .. } => "RN",
        }
    }

    pub fn q_rises(&self) -> bool {
        matches!(self, Arc::Clock { q_rises: true })
    }

    /// The clock cycle before an arc's runs: CLK captures the old Q, falls, and D takes the
    /// value of the arc's edge. Before a clear, CLK captures 1, and rises again where the
    /// clear's CLK is high, then D takes the clear's level. The snapshot comes LOW after the
    /// last clock edge, and each run's edge starts EDGE_START after it.
    pub fn settle(&self) -> (History, f64) {
        let slew = SETTLE_SLEW;
        let first = FIRST + ramp(slew) / 2.0;
        let fall = first + HIGH + ramp(slew);
        let after = |at: f64| at + ramp(slew) + BEFORE;
        match self {
            Arc::Clock { q_rises } => {
                let clk = Source::steady(false).then(first, slew).then(fall, slew);
                let d = Source::steady(!q_rises).then(after(fall), slew);
                (History { clk, d, rn: Source::steady(true), load: CONSTRAINT_LOAD }, fall + LOW)
            }
            Arc::Clear { clock, d } => {
                let mut clk = Source::steady(false).then(first, slew).then(fall, slew);
                let mut last = fall;
                if *clock {
                    last = fall + HIGH + ramp(slew);
                    clk = clk.then(last, slew);
                }
                let data = if *d { Source::steady(true) } else { Source::steady(true).then(after(last), slew) };
                (History { clk, d: data, rn: Source::steady(true), load: CONSTRAINT_LOAD }, last + LOW)
            }
        }
    }

    /// One run of the arc from its snapshot: the input's edge at `slew`, Q loaded with `load`.
    pub fn run(&self, slew: f64, load: f64) -> History {
        let at = EDGE_START + ramp(slew) / 2.0;
        match self {
            Arc::Clock { q_rises } => History {
                clk: Source::steady(false).then(at, slew),
                d: Source::steady(*q_rises),
                rn: Source::steady(true),
                load,
            },
            Arc::Clear { clock, d } => History { clk: Source::steady(*clock), d: Source::steady(*d), rn: Source::steady(true).then(at, slew), load },
        }
    }

    /// Where a run ends: its ramp, then time for CLK to Q and for the heaviest output to settle.
    pub fn end(slew: f64, load: f64) -> f64 {
        EDGE_START + ramp(slew) + 4e-9 + load * 1e5
    }
}

/// Start of a run's measured edge after its snapshot.
pub const EDGE_START: f64 = 20e-12;

/// The deck that takes the snapshots of `arcs`, one after another, keyed by the arc.
pub fn arc_settle_deck(header: &str, subckt: &Subckt, vdd: f64, arcs: &[Arc]) -> Result<String, Error> {
    let title = format!("elstak char: {} arcs settled", subckt.name);
    let snapshots: Vec<(History, f64, String)> = arcs
        .iter()
        .map(|arc| {
            let (history, at) = arc.settle();
            (history, at, arc.key())
        })
        .collect();
    snapshot_deck(&title, header, subckt, vdd, flipflop::TIGHT, &snapshots)
}

/// The truncation-error tolerance of the table runs, which read Q's 20% to 80% transition.
/// At ngspice's 7 the solver crossed the edge of a light load in steps of its largest size:
/// against a deck with 2 ps steps, DFFR_N1's transition at 1 fF came out 13% long and
/// DFFR_S1's 11%; at 0.5 they are within 1.6% for 30% more time points, where steps of 10 ps
/// would take 4.5 times as many and still leave 6.7%.
pub const TABLE_TRTOL: f64 = 0.5;

/// The deck of one arc: every slew and load of the grid, each run from the arc's snapshot,
/// written to s{slew}_l{load}.txt.
pub fn arc_deck(header: &str, subckt: &Subckt, vdd: f64, arc: &Arc, levels: &[f64], grid: &Grid, trtol: f64) -> Result<String, Error> {
    let title = format!("elstak char: {} {} to Q, {}", subckt.name, arc.input(), arc.key());
    let mut text = deck(&title, header, subckt, vdd, flipflop::TIGHT, Some(levels))?;
    let _ = writeln!(text, ".option trtol={trtol}");
    text += ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=10\n";
    for (slew_at, &slew) in grid.slews.iter().enumerate() {
        for (load_at, &load) in grid.loads.iter().enumerate() {
            let lines = wave_lines(&arc.run(slew, load), vdd, 0.0, Arc::end(slew, load), &format!("s{slew_at}_l{load_at}.txt"))?;
            text += &lines.join("\n");
            text.push('\n');
        }
    }
    text += ".endc\n.end\n";
    Ok(text)
}

/// The tables of one arc from its deck's waveforms: delay, transition and internal energy.
pub fn measure_arc(folder: &Path, arc: &Arc, grid: &Grid, vdd: f64, name: &str) -> Result<[Table; 3], Error> {
    let mut edges = Vec::new();
    for slew_at in 0..grid.slews.len() {
        for (load_at, &load) in grid.loads.iter().enumerate() {
            let file = format!("s{slew_at}_l{load_at}.txt");
            let place = format!("{name} {}: {}", arc.key(), folder.join(&file).display());
            let wave = Wave::parse(&pool::read(folder, &file)?, &place)?;
            let input = format!("v({})", arc.input().to_lowercase());
            let probes = Probes { input: &input, output: "v(q)", supply: "i(v_vdd)" };
            let input_rises = matches!(arc, Arc::Clock { .. });
            let mut edge = measure::edge(&wave, &probes, input_rises, arc.q_rises(), vdd, load).map_err(|error| Error::new(format!("{place}: {error}")))?;
            // a run from a snapshot starts with the last cycle's currents still flowing, so
            // its first current is no standing current: the supply's whole energy counts,
            // less the load's C V^2 on a rising Q; the leakage it holds is pW
            let delivered = -wave.integral("i(v_vdd)", wave.time()[0], wave.end())?;
            edge.energy = delivered * vdd - if arc.q_rises() { load * vdd * vdd } else { 0.0 };
            grid.cover(edge.transition, &place)?;
            edges.push(edge);
        }
    }
    let shape = |pick: fn(&Edge) -> f64| Table(edges.chunks(grid.loads.len()).map(|row| row.iter().map(pick).collect()).collect());
    Ok([shape(|e| e.delay), shape(|e| e.transition), shape(|e| e.energy)])
}

/// A run that moves one input twice, up and then down or the other way, in a state that
/// an earlier clock cycle set: its pin's charge and the supply's energy are read in a window
/// around each edge.
#[derive(Clone, Debug, PartialEq)]
pub struct PinRun {
    pub pin: &'static str,
    pub history: History,
    /// 50% times of the two edges
    pub edges: [f64; 2],
    /// whether the first edge rises
    pub first_rises: bool,
    pub end: f64,
}

/// Where the pin runs place their two edges, and how long a window lasts after an edge.
pub const PIN_EDGES: [f64; 2] = [6e-9, 9e-9];
pub const PIN_WINDOW: f64 = 2e-9;
pub const PIN_END: f64 = 12e-9;

/// The pin runs: CLK pulsed with D equal to Q (0 and 1), so Q never switches; D moved with
/// CLK low and with CLK high; RN pulsed low with Q at 0, with CLK low and high.
pub fn pin_runs() -> Vec<PinRun> {
    let slew = SETTLE_SLEW;
    let first = FIRST + ramp(slew) / 2.0;
    let fall = first + HIGH + ramp(slew);
    let cycle = Source::steady(false).then(first, slew).then(fall, slew);
    let held_high = Source::steady(false).then(first, slew);
    let [a, b] = PIN_EDGES;
    let mut runs = Vec::new();
    for stored in [false, true] {
        runs.push(PinRun {
            pin: "CLK",
            history: History { clk: cycle.clone().then(a, slew).then(b, slew), d: Source::steady(stored), rn: Source::steady(true), load: CONSTRAINT_LOAD },
            edges: [a, b],
            first_rises: true,
            end: PIN_END,
        });
    }
    for clock in [cycle.clone(), held_high.clone()] {
        runs.push(PinRun {
            pin: "D",
            history: History { clk: clock, d: Source::steady(false).then(a, slew).then(b, slew), rn: Source::steady(true), load: CONSTRAINT_LOAD },
            edges: [a, b],
            first_rises: true,
            end: PIN_END,
        });
    }
    for clock in [cycle, held_high] {
        runs.push(PinRun {
            pin: "RN",
            history: History { clk: clock, d: Source::steady(false), rn: Source::steady(true).then(a, slew).then(b, slew), load: CONSTRAINT_LOAD },
            edges: [a, b],
            first_rises: false,
            end: PIN_END,
        });
    }
    runs
}

/// What one pin edge gave: its input capacitance and the energy that the supply gave.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PinEdge {
    pub rises: bool,
    pub capacitance: f64,
    pub energy: f64,
}

/// The two edges of a pin run, from its waveform.
pub fn measure_pin_run(wave: &Wave, run: &PinRun, vdd: f64) -> Result<[PinEdge; 2], Error> {
    let source = format!("i(v_{})", run.pin.to_lowercase());
    let measure = |at: f64, rises: bool| -> Result<PinEdge, Error> {
        let (from, to) = (at - ramp(SETTLE_SLEW) / 2.0 - BEFORE, at + PIN_WINDOW);
        let charge = wave.integral(&source, from, to)?;
        // as in the arcs, the currents that the earlier cycle left count with the edge
        let delivered = -wave.integral("i(v_vdd)", from, to)?;
        Ok(PinEdge { rises, capacitance: charge.abs() / vdd, energy: delivered * vdd })
    };
    Ok([measure(run.edges[0], run.first_rises)?, measure(run.edges[1], !run.first_rises)?])
}

/// A state of the flip-flop for its leakage: the inputs and the stored value.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct State {
    pub clk: bool,
    pub d: bool,
    pub rn: bool,
    pub q: bool,
}

impl State {
    /// Every state that can hold: RN low leaves Q at 0.
    pub fn all() -> Vec<State> {
        let mut found = Vec::new();
        for rn in [false, true] {
            for q in [false, true] {
                if !rn && q {
                    continue;
                }
                for clk in [false, true] {
                    for d in [false, true] {
                        found.push(State { clk, d, rn, q });
                    }
                }
            }
        }
        found
    }

    /// The Liberty condition, as the kit writes it: "!CLK&D&RN&Q".
    pub fn when(&self) -> String {
        [("CLK", self.clk), ("D", self.d), ("RN", self.rn), ("Q", self.q)]
            .iter()
            .map(|(pin, high)| if *high { pin.to_string() } else { format!("!{pin}") })
            .collect::<Vec<_>>()
            .join("&")
    }

}

impl State {
    /// A run that sets the state: a clock cycle stores Q (RN stays high), then the inputs take
    /// the state's levels, RN last where it clears.
    pub fn history(&self) -> History {
        let slew = SETTLE_SLEW;
        let first = FIRST + ramp(slew) / 2.0;
        let fall = first + HIGH + ramp(slew);
        let clk = if self.clk { Source::steady(false).then(first, slew) } else { Source::steady(false).then(first, slew).then(fall, slew) };
        let set = fall + ramp(slew) + BEFORE;
        let d = if self.d == self.q { Source::steady(self.q) } else { Source::steady(self.q).then(set, slew) };
        let rn = if self.rn { Source::steady(true) } else { Source::steady(true).then(set + ramp(slew) + BEFORE, slew) };
        History { clk, d, rn, load: CONSTRAINT_LOAD }
    }
}

/// Where the leakage states are read from their runs.
pub const LEAK_SETTLE: f64 = 10e-9;

/// The deck that sets every state with its run and prints every net's level at LEAK_SETTLE,
/// keyed l{K} in the order of State::all.
pub fn leak_settle_deck(header: &str, subckt: &Subckt, vdd: f64) -> Result<String, Error> {
    let title = format!("elstak char: {} leakage states set", subckt.name);
    let snapshots: Vec<(History, f64, String)> = State::all().iter().enumerate().map(|(at, state)| (state.history(), LEAK_SETTLE, format!("l{at}"))).collect();
    snapshot_deck(&title, header, subckt, vdd, flipflop::TIGHT, &snapshots)
}

/// How long a leakage run holds its state. The floating middles of the stacks settle over
/// milliseconds: DFFR_S1's current at ss read the same at 10 ms and at 1 s, and 100 us was
/// not enough.
pub const LEAK_HOLD: f64 = 10e-3;

/// The deck of one state's leakage: the inputs held at the state's levels, every net started
/// at the level that the state's run left (.ic), and a run of LEAK_HOLD whose last supply
/// current and level of Q it prints. A flip-flop has two operating points in most states, and
/// an operating point started near the right one with .nodeset came out in the other in two
/// states of DFFR_S1 at ss; the run keeps the state.
pub fn leakage_deck(header: &str, subckt: &Subckt, vdd: f64, state: &State, levels: &[f64]) -> Result<String, Error> {
    let title = format!("elstak char: {} leakage, {}", subckt.name, state.when());
    let mut text = flipflop::top_level(&title, header, subckt, vdd, flipflop::TIGHT);
    let volts = |high: bool| if high { vdd } else { 0.0 };
    let _ = writeln!(text, "v_clk CLK 0 {}\nv_d D 0 {}\nv_rn RN 0 {}", volts(state.clk), volts(state.d), volts(state.rn));
    let names = nets(subckt);
    if levels.len() != names.len() {
        return Err(Error::new(format!("{}: {} levels for {} nets", subckt.name, levels.len(), names.len())));
    }
    let sets: Vec<String> = names.iter().zip(levels).map(|(net, volts)| format!("v({net})={volts:.6}")).collect();
    let _ = writeln!(text, ".ic {}", sets.join(" "));
    let _ = writeln!(text, ".control\ntran 1u {LEAK_HOLD:e} 0 {:e}", LEAK_HOLD / 10.0);
    text += "let elstak_leak_0 = i(v_vdd)[length(time)-1]\nlet elstak_leak_1 = v(Q)[length(time)-1]\nprint elstak_leak_0 elstak_leak_1\n.endc\n.end\n";
    Ok(text)
}

/// A state's leakage from its deck's log: the supply current times VDD. Q must hold the
/// state's value.
pub fn read_leakage(log: &str, state: &State, vdd: f64) -> Result<f64, Error> {
    let found = measure::printed(log, "leak", 2)?;
    let (current, q) = (found[0], found[1]);
    let held = if state.q { q >= 0.9 * vdd } else { q <= 0.1 * vdd };
    if !held {
        return Err(Error::new(format!("Q settles at {q:.3} V in state {}", state.when())));
    }
    Ok(-current * vdd)
}

/// The batch deck of a flip-flop's pins at one corner: the pin runs, written to pin{K}.txt.
pub fn pins_deck(header: &str, subckt: &Subckt, vdd: f64) -> Result<String, Error> {
    let title = format!("elstak char: {} pins", subckt.name);
    let mut text = deck(&title, header, subckt, vdd, flipflop::TIGHT, None)?;
    text += ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=10\n";
    for (at, run) in pin_runs().iter().enumerate() {
        text += &wave_lines(&run.history, vdd, 0.0, run.end, &format!("pin{at}.txt"))?.join("\n");
        text.push('\n');
    }
    text += ".endc\n.end\n";
    Ok(text)
}

/// A pin's figures: its capacitance and the internal energy of an edge that switches no
/// output, rising and falling, each the greatest over the pin's runs.
#[derive(Clone, Debug, PartialEq)]
pub struct PinFigures {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
    pub rise_energy: f64,
    pub fall_energy: f64,
}

/// What a flip-flop's characterisation is made of at one corner: each task runs in one
/// worker, one ngspice at a time.
#[derive(Clone, Debug, PartialEq)]
pub enum Task {
    Arc(Arc),
    Clear,
    Pins,
    Point { data_slew: f64, clock_slew: f64 },
    Pulse(Pulse),
}

#[derive(Clone, Debug, PartialEq)]
pub enum Done {
    Arc([Table; 3]),
    Clear([Table; 3]),
    Pins { pins: Vec<PinFigures>, leakage: Vec<(String, f64)> },
    Point(Vec<f64>),
    Pulse(Pulse, Vec<f64>),
}

/// The tasks of one flip-flop at one corner, on the constraint slews `slews`.
pub fn tasks(slews: &[f64]) -> Vec<Task> {
    let mut found: Vec<Task> = Arc::ALL.iter().filter(|arc| matches!(arc, Arc::Clock { .. })).map(|arc| Task::Arc(*arc)).collect();
    found.push(Task::Clear);
    found.push(Task::Pins);
    for &data_slew in slews {
        for &clock_slew in slews {
            found.push(Task::Point { data_slew, clock_slew });
        }
    }
    found.extend(PULSES.iter().map(|pulse| Task::Pulse(*pulse)));
    found
}

/// Runs one task; pulses are bisected at the constraint slews `slews`.
pub fn work(context: &Context, task: &Task, grid: &Grid, slews: &[f64]) -> Result<Done, Error> {
    let job = |folder: &str, deck: String| pool::Job { folder: context.folder.join(folder), deck, spiceinit: context.spiceinit.to_string() };
    let name = &context.subckt.name;
    match task {
        Task::Arc(arc) => {
            let settle = job(&format!("{}.settle", arc.key()), arc_settle_deck(context.header, context.subckt, context.vdd, &[*arc])?);
            pool::run_one(&settle, context.ngspice)?;
            let levels = measure::printed(&pool::read(&settle.folder, pool::LOG)?, &arc.key(), nets(context.subckt).len())
                .map_err(|error| Error::new(format!("{}: {error}", settle.folder.display())))?;
            let runs = job(&arc.key(), arc_deck(context.header, context.subckt, context.vdd, arc, &levels, grid, TABLE_TRTOL)?);
            pool::run_one(&runs, context.ngspice)?;
            Ok(Done::Arc(measure_arc(&runs.folder, arc, grid, context.vdd, name)?))
        }
        Task::Clear => Ok(Done::Clear(clear_tables(context, grid)?)),
        Task::Pins => {
            let pins = job("pins", pins_deck(context.header, context.subckt, context.vdd)?);
            pool::run_one(&pins, context.ngspice)?;
            let mut edges: Vec<(&str, PinEdge)> = Vec::new();
            for (at, run) in pin_runs().iter().enumerate() {
                let file = format!("pin{at}.txt");
                let place = pins.folder.join(&file).display().to_string();
                let wave = Wave::parse(&pool::read(&pins.folder, &file)?, &place)?;
                for edge in measure_pin_run(&wave, run, context.vdd).map_err(|error| Error::new(format!("{place}: {error}")))? {
                    edges.push((run.pin, edge));
                }
            }
            let mut figures = Vec::new();
            for pin in ["CLK", "D", "RN"] {
                let greatest = |rises: bool, pick: fn(&PinEdge) -> f64| {
                    let values: Vec<f64> = edges.iter().filter(|(name, edge)| *name == pin && edge.rises == rises).map(|(_, edge)| pick(edge)).collect();
                    measure::greatest(&values, &format!("{name} {pin}"))
                };
                figures.push(PinFigures {
                    name: pin.to_string(),
                    rise_capacitance: greatest(true, |edge| edge.capacitance)?,
                    fall_capacitance: greatest(false, |edge| edge.capacitance)?,
                    rise_energy: greatest(true, |edge| edge.energy)?,
                    fall_energy: greatest(false, |edge| edge.energy)?,
                });
            }
            let settle = job("leak.settle", leak_settle_deck(context.header, context.subckt, context.vdd)?);
            pool::run_one(&settle, context.ngspice)?;
            let log = pool::read(&settle.folder, pool::LOG)?;
            let mut leakage = Vec::new();
            for (at, state) in State::all().iter().enumerate() {
                let levels = measure::printed(&log, &format!("l{at}"), nets(context.subckt).len())
                    .map_err(|error| Error::new(format!("{}: {error}", settle.folder.display())))?;
                let leak = job(&format!("leak{at}"), leakage_deck(context.header, context.subckt, context.vdd, state, &levels)?);
                pool::run_one(&leak, context.ngspice)?;
                let watts = read_leakage(&pool::read(&leak.folder, pool::LOG)?, state, context.vdd)
                    .map_err(|error| Error::new(format!("{}: {error}", leak.folder.display())))?;
                leakage.push((state.when(), watts));
            }
            Ok(Done::Pins { pins: figures, leakage })
        }
        Task::Point { data_slew, clock_slew } => Ok(Done::Point(constraint_point(context, *data_slew, *clock_slew)?)),
        Task::Pulse(pulse) => Ok(Done::Pulse(*pulse, pulse::widths(context, pulse, slews)?)),
    }
}

/// Share by which one side state of the clear must be the slowest at every corner of the grid
/// for its table alone to stand for the clear.
pub const SIDE_MARGIN: f64 = 0.05;

/// The side state whose delay is the greatest by SIDE_MARGIN at every point of the tables of
/// `delays`, one table a side state, or None where no one is.
pub fn slowest_side(delays: &[Table]) -> Option<usize> {
    let first = delays.first()?;
    let points: Vec<(usize, usize)> = (0..first.0.len()).flat_map(|row| (0..first.0[row].len()).map(move |column| (row, column))).collect();
    let at = |side: usize, (row, column): (usize, usize)| delays[side].0.get(row).and_then(|values| values.get(column)).copied();
    (0..delays.len()).find(|&side| {
        points.iter().all(|&point| {
            let Some(own) = at(side, point) else { return false };
            (0..delays.len()).filter(|&other| other != side).all(|other| at(other, point).is_some_and(|delay| own >= delay * (1.0 + SIDE_MARGIN)))
        })
    })
}

/// The clear's tables: each side state runs at the four corners of the grid, and the one that
/// is slowest there by SIDE_MARGIN runs the whole grid; where none is, every side state runs
/// it and each point takes its slowest.
pub fn clear_tables(context: &Context, grid: &Grid) -> Result<[Table; 3], Error> {
    let job = |folder: &str, deck: String| pool::Job { folder: context.folder.join(folder), deck, spiceinit: context.spiceinit.to_string() };
    let (header, subckt, vdd, name) = (context.header, context.subckt, context.vdd, &context.subckt.name);
    let sides: Vec<Arc> = Arc::ALL.iter().copied().filter(|arc| matches!(arc, Arc::Clear { .. })).collect();

    // settle every side state
    let settle = job("clear.settle", arc_settle_deck(header, subckt, vdd, &sides)?);
    pool::run_one(&settle, context.ngspice)?;
    let log = pool::read(&settle.folder, pool::LOG)?;
    let mut levels = Vec::new();
    for arc in &sides {
        levels.push(measure::printed(&log, &arc.key(), nets(subckt).len()).map_err(|error| Error::new(format!("{}: {error}", settle.folder.display())))?);
    }

    // run each at the corners of the grid
    let (slews, loads) = (&grid.slews, &grid.loads);
    let corners = Grid { slews: vec![slews[0], slews[slews.len() - 1]], loads: vec![loads[0], loads[loads.len() - 1]] };
    let mut delays = Vec::new();
    for (arc, levels) in sides.iter().zip(&levels) {
        let probe = job(&format!("{}.corners", arc.key()), arc_deck(header, subckt, vdd, arc, levels, &corners, TABLE_TRTOL)?);
        pool::run_one(&probe, context.ngspice)?;
        let [delay, _, _] = measure_arc(&probe.folder, arc, &corners, vdd, name)?;
        delays.push(delay);
    }

    // tabulate the slowest, or every side state
    let chosen: Vec<usize> = slowest_side(&delays).map_or_else(|| (0..sides.len()).collect(), |side| vec![side]);
    let mut tables = Vec::new();
    for &side in &chosen {
        let runs = job(&sides[side].key(), arc_deck(header, subckt, vdd, &sides[side], &levels[side], grid, TABLE_TRTOL)?);
        pool::run_one(&runs, context.ngspice)?;
        tables.push(measure_arc(&runs.folder, &sides[side], grid, vdd, name)?);
    }
    slowest(&tables)
}

/// A flip-flop's tables at one corner, from its tasks' results in the order of `tasks`.
#[derive(Clone, Debug, PartialEq)]
pub struct Tables {
    /// CLK to Q with Q rising and falling, RN to Q: delay, transition and energy each
    pub clock_rise: [Table; 3],
    pub clock_fall: [Table; 3],
    pub clear: [Table; 3],
    /// constraint tables over data slew (rows) and clock slew (columns), in the order of CONSTRAINTS
    pub constraints: Vec<Table>,
    pub pins: Vec<PinFigures>,
    pub leakage: Vec<(String, f64)>,
    /// least widths of CLK high, CLK low and RN low at the constraint slews
    pub widths: Widths,
}

/// The clear at each point of the grid in its slowest side state: the delay, transition and
/// energy of the side state with the longest delay there, taken together.
pub fn slowest(sides: &[[Table; 3]]) -> Result<[Table; 3], Error> {
    let first = sides.first().ok_or_else(|| Error::new("the clear arcs are missing"))?;
    let mut found = first.clone();
    for side in &sides[1..] {
        if side.iter().zip(&found).any(|(a, b)| a.0.len() != b.0.len() || a.0.iter().zip(&b.0).any(|(x, y)| x.len() != y.len())) {
            return Err(Error::new("clear tables of different shapes"));
        }
        for row in 0..found[0].0.len() {
            for column in 0..found[0].0[row].len() {
                if side[0].0[row][column] > found[0].0[row][column] {
                    for (into, from) in found.iter_mut().zip(side) {
                        into.0[row][column] = from.0[row][column];
                    }
                }
            }
        }
    }
    Ok(found)
}

pub fn assemble(done: Vec<Done>, slews: &[f64]) -> Result<Tables, Error> {
    let mut arcs = Vec::new();
    let mut points = Vec::new();
    let mut pins = None;
    let mut clear = None;
    let mut pulses = Vec::new();
    for item in done {
        match item {
            Done::Arc(tables) => arcs.push(tables),
            Done::Clear(tables) => clear = Some(tables),
            Done::Pins { pins: figures, leakage } => pins = Some((figures, leakage)),
            Done::Point(values) => points.push(values),
            Done::Pulse(pulse, values) => pulses.push((pulse, values)),
        }
    }
    let widths = pulse::assemble(&pulses)?;
    if widths.clock_high.len() != slews.len() {
        return Err(Error::new(format!("pulse widths at {} slews, not {}", widths.clock_high.len(), slews.len())));
    }
    let (pins, leakage) = pins.ok_or_else(|| Error::new("no pins task"))?;
    let clear = clear.ok_or_else(|| Error::new("the clear arc is missing"))?;
    if arcs.len() != 2 || points.len() != slews.len() * slews.len() || points.iter().any(|values| values.len() != CONSTRAINTS.len()) {
        return Err(Error::new(format!("{} CLK to Q arcs and {} constraint points, not 2 and {}", arcs.len(), points.len(), slews.len() * slews.len())));
    }
    let constraints = (0..CONSTRAINTS.len())
        .map(|at| Table(points.chunks(slews.len()).map(|row| row.iter().map(|values| values[at]).collect()).collect()))
        .collect();
    let mut arcs = arcs.into_iter();
    let (Some(clock_rise), Some(clock_fall)) = (arcs.next(), arcs.next()) else { return Err(Error::new("the CLK to Q arcs are missing")) };
    Ok(Tables { clock_rise, clock_fall, clear, constraints, pins, leakage, widths })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::constraint::tests::Step;

    #[test]
    fn every_point_starts_its_short_runs_after_the_falling_clock_edge_and_before_its_edges() {
        for check in [Check::Setup, Check::Hold, Check::Recovery, Check::Removal] {
            for (data_slew, clock_slew) in [(0.02e-9, 4e-9), (4e-9, 0.02e-9), (4e-9, 4e-9)] {
                let point = Point { check, rises: true, data_slew, clock_slew };
                let setup = 0.8e-9;
                let (_, fall, edge) = point.clock_times();
                let at = point.snapshot_at(setup);
                assert!(at > fall + ramp(SETTLE_SLEW) / 2.0, "{check:?} {data_slew:e} {clock_slew:e}: snapshot at {at:e} inside the falling edge");
                let (missed, met) = point.bracket(setup);
                assert!(missed < met);
                for offset in [missed, met, point.ample()] {
                    let history = point.history(Some(offset), setup, 1e-15);
                    // every edge that a short run moves starts after the snapshot
                    let moved = if matches!(check, Check::Recovery | Check::Removal) { &history.rn } else { &history.d };
                    let first = moved.first_start().unwrap();
                    if offset != point.ample() {
                        assert!(first > at, "{check:?}: an edge at {first:e} before the snapshot at {at:e}");
                        assert!(history.alters(3.3, at).is_ok());
                    }
                    assert!(history.alters(3.3, 0.0).is_ok());
                }
                assert!(edge > at);
            }
        }
    }

    /// A run from `shift` in which CLK rises through 50% at the point's edge and Q crosses
    /// 50% `delay` later, rising, or never where `delay` is None; Q peaks at `peak` V.
    fn run(point: &Point, shift: f64, delay: Option<f64>, peak: f64) -> Wave {
        let (_, _, edge) = point.clock_times();
        let clock = edge - shift;
        let mut text = String::from(" time v(q) v(clk)\n");
        let q_at = |t: f64| match delay {
            Some(delay) => (t - clock).max(0.0) / delay * 1.65,
            None => peak.min((t - clock).max(0.0) * 1e8),
        };
        for step in 0..=400 {
            let t = (clock + 3e-9) * step as f64 / 400.0;
            let clk = ((t - clock) / 1e-10 + 0.5).clamp(0.0, 1.0) * 3.3;
            text += &format!(" {t:e} {} {clk}\n", q_at(t).min(3.3));
        }
        Wave::parse(&text, "run").unwrap()
    }

    #[test]
    fn clock_to_q_runs_from_the_clock_edge_and_a_q_that_never_crosses_misses() {
        let point = Point { check: Check::Setup, rises: true, data_slew: 0.02e-9, clock_slew: 0.02e-9 };
        let shift = 1e-9;
        let found = clock_to_q(&run(&point, shift, Some(1.2e-9), 3.3), &point, shift, 3.3).unwrap().unwrap();
        assert!((found - 1.2e-9).abs() < 2e-12, "{found:e}");
        assert_eq!(clock_to_q(&run(&point, shift, None, 1.0), &point, shift, 3.3).unwrap(), None);
    }

    #[test]
    fn setup_meets_at_five_percent_and_hold_and_recovery_at_ten_percent_in_all() {
        let (shift, ample) = (1e-9, 1.2e-9);
        let point = |check, rises| Point { check, rises, data_slew: 0.02e-9, clock_slew: 0.02e-9 };
        // each share of push-out meets exactly, and a tenth of a percent past it misses
        for (point, share) in [(point(Check::Setup, true), 0.05), (point(Check::Hold, false), 0.10), (point(Check::Recovery, true), 0.10)] {
            assert!(point.q_rises());
            let meets = |grown: f64| judge(&run(&point, shift, Some(ample * (1.0 + grown)), 3.3), &point, shift, 3.3, ample).unwrap();
            assert!(meets(0.0) && meets(share), "{:?} at {share}", point.check);
            assert!(!meets(share + 0.001), "{:?} past {share}", point.check);
        }
        // a setup at 10% over its ample value misses; a hold there meets
        let grown = |check, rises| judge(&run(&point(check, rises), shift, Some(1.1 * ample), 3.3), &point(check, rises), shift, 3.3, ample).unwrap();
        assert!(!grown(Check::Setup, true));
        assert!(grown(Check::Hold, false));
    }

    #[test]
    fn a_run_without_its_clock_edge_or_q_is_an_error_not_a_miss() {
        let point = Point { check: Check::Setup, rises: true, data_slew: 0.02e-9, clock_slew: 0.02e-9 };
        let flat = Wave::parse(" time v(q) v(clk)\n 0 0 0\n 1e-8 0 0\n", "flat").unwrap();
        assert!(clock_to_q(&flat, &point, 0.0, 3.3).is_err());
        let no_q = Wave::parse(" time v(clk)\n 0 0\n 1e-8 3.3\n", "no q").unwrap();
        assert!(judge(&no_q, &point, 0.0, 3.3, 1e-9).is_err());
        assert!(Wave::parse(" time v(q) v(clk)\n 0 0 0\n 1e-9 0\n", "garbled").is_err());
    }

    #[test]
    fn a_run_lasts_past_a_q_that_meets_at_exactly_the_push_out() {
        for (check, rises, share) in [(Check::Setup, true, 0.05), (Check::Hold, false, 0.10)] {
            let point = Point { check, rises, data_slew: 0.02e-9, clock_slew: 4e-9 };
            let (_, _, edge) = point.clock_times();
            let ample = 1.3e-9;
            let end = run_end(&point, ample);
            let last = edge + (1.0 + share) * ample;
            assert!(end >= last + RUN_GUARD * 0.999 && end <= last + 2.0 * RUN_GUARD, "{check:?}: {end:e}");
            // Q reaches 50% at exactly the push-out over the ample CLK to Q, and the run stops at its end
            let shift = edge - 1e-9;
            let (clock, stop, crossing) = (edge - shift, end - shift, last - shift);
            let text = format!(
                " time v(q) v(clk)\n 0 0 0\n {:e} 0 0\n {:e} 0 3.3\n {crossing:e} 1.65 3.3\n {stop:e} 1.8 3.3\n",
                clock - 5e-12,
                clock + 5e-12
            );
            let wave = Wave::parse(&text, "run").unwrap();
            assert!(judge(&wave, &point, shift, 3.3, ample).unwrap(), "{check:?}");
        }
    }

    #[test]
    fn removal_passes_below_ten_percent_and_fails_just_past_it_or_short_of_its_end() {
        let point = Point { check: Check::Removal, rises: true, data_slew: 0.02e-9, clock_slew: 0.02e-9 };
        let ample = 1e-9;
        let end = run_end(&point, ample);
        let wave = |peak: f64, stop: f64| Wave::parse(&format!(" time v(q) v(clk)\n 0 0 0\n {:e} {peak} 3.3\n {stop:e} 0 3.3\n", stop / 2.0), "removal").unwrap();
        assert!(judge(&wave(0.329, end), &point, 0.0, 3.3, ample).unwrap());
        assert!(!judge(&wave(0.33, end), &point, 0.0, 3.3, ample).unwrap());
        assert!(judge(&wave(0.1, end * 0.9), &point, 0.0, 3.3, ample).unwrap_err().to_string().contains("short of"));
    }

    #[test]
    fn a_hold_is_the_ramp_bound_only_where_the_earliest_return_already_meets() {
        // at 0.5 ns slews the ramp is 833.3 ps; with a setup of 591.4 ps the earliest return
        // that a full-swing pulse allows stands at 833.3 - 591.4 + 1 ps
        let point = Point { check: Check::Hold, rises: true, data_slew: 0.5e-9, clock_slew: 0.5e-9 };
        let setup = 591.4e-12;
        let bound = ramp(0.5e-9) - setup + 1e-12;
        assert_eq!(point.bracket(setup).0, bound);
        for guess in [None, Some(bound + 40e-12)] {
            // met at the bound: the hold is the bound, and the window is the ramp plus 1 ps
            let mut early = Step::at(bound - 30e-12);
            let hold = bisect_check(&mut early, &point, setup, guess).unwrap();
            assert_eq!(hold, bound, "{guess:?}");
            assert!(constraint::full_window(setup, hold, ramp(0.5e-9)).is_ok());
            // missed 0.5 ps past the bound: the hold is bisected, not the bound
            let mut late = Step::at(bound + 0.5e-12);
            let hold = bisect_check(&mut late, &point, setup, guess).unwrap();
            assert!(hold > bound && hold >= late.edge && hold - late.edge <= constraint::RESOLUTION * 1.000001, "{guess:?}: {hold:e}");
            // a hold far past the first top: the top grows, and one past HOLD_MOST is refused
            let mut far = Step::at(bound + 9e-9);
            let hold = bisect_check(&mut far, &point, setup, guess).unwrap();
            assert!(hold >= far.edge && hold - far.edge <= constraint::RESOLUTION * 1.000001, "{guess:?}: {hold:e}");
            let mut never = Step::at(bound + HOLD_MOST + 1e-9);
            assert!(bisect_check(&mut never, &point, setup, guess).is_err(), "{guess:?}");
        }
    }

    #[test]
    fn a_setup_met_at_the_bottom_of_its_bracket_is_refused_not_bounded() {
        let point = Point { check: Check::Setup, rises: true, data_slew: 0.5e-9, clock_slew: 0.5e-9 };
        let (missed, _) = point.bracket(0.0);
        let mut early = Step::at(missed - 1e-12);
        assert!(bisect_check(&mut early, &point, 0.0, None).unwrap_err().to_string().contains("met at the bracket's bottom"));
    }

    #[test]
    fn each_arc_moves_d_only_once_the_clock_is_steady() {
        for arc in Arc::ALL {
            let (history, _) = arc.settle();
            let early = crate::history::tests::early_d_edges(&history);
            assert!(early.is_empty(), "{}: {}", arc.key(), early.join("; "));
        }
    }

    #[test]
    fn each_pin_run_names_the_sense_of_its_first_edge_as_its_source_moves() {
        for run in pin_runs() {
            let source = match run.pin {
                "CLK" => &run.history.clk,
                "D" => &run.history.d,
                "RN" => &run.history.rn,
                other => panic!("a pin run of {other}"),
            };
            let before = source.level_before(run.edges[0] - ramp(SETTLE_SLEW) / 2.0);
            assert_eq!(run.first_rises, !before, "{}: the first edge at {:e} s starts from {}", run.pin, run.edges[0], if before { "1" } else { "0" });
            assert!(source.edges.iter().any(|&(at, _)| at == run.edges[0]) && source.edges.iter().any(|&(at, _)| at == run.edges[1]), "{}", run.pin);
        }
    }

    #[test]
    fn a_hold_shares_the_family_of_the_setup_of_its_arriving_edge() {
        let point = |check, rises| Point { check, rises, data_slew: 0.5e-9, clock_slew: 0.02e-9 };
        // a hold whose D returns rising arrives falling, after D held 1: the family of a falling setup
        assert_eq!(family_of(&point(Check::Hold, true)), family_of(&point(Check::Setup, false)));
        assert_eq!(family_of(&point(Check::Hold, false)), family_of(&point(Check::Setup, true)));
        assert_ne!(family_of(&point(Check::Setup, true)), family_of(&point(Check::Setup, false)));
        assert_eq!(family_of(&point(Check::Removal, true)), family_of(&point(Check::Recovery, true)));
        // and the setup run's history up to the snapshot is the hold run's
        let families = families(0.5e-9, 0.02e-9);
        for (check, rises) in [(Check::Hold, true), (Check::Hold, false), (Check::Removal, true)] {
            let held = point(check, rises);
            let (family, at) = &families[family_of(&held)];
            let setup = 0.6e-9;
            let before = |history: &History| history.alters(3.3, 0.0).map(|lines| lines.len()).is_ok() && history.d.level_before(*at) == family.history(None, 0.0, 1e-15).d.level_before(*at);
            assert!(before(&held.history(Some(held.bracket(setup).1), setup, 1e-15)), "{check:?} {rises}");
            assert!(held.history(Some(held.bracket(setup).1), setup, 1e-15).alters(3.3, *at).is_ok(), "{check:?} {rises}: an edge before the snapshot");
        }
    }

    #[test]
    fn one_side_state_stands_for_the_clear_only_where_it_is_slowest_by_the_margin_at_every_corner() {
        let table = |scale: f64| Table(vec![vec![1.0e-9 * scale, 1.5e-9 * scale], vec![2.0e-9 * scale, 3.0e-9 * scale]]);
        let fast = table(1.0);
        assert_eq!(slowest_side(&[fast.clone(), table(1.0501), fast.clone()]), Some(1));
        assert_eq!(slowest_side(&[table(1.0501), fast.clone(), fast.clone()]), Some(0));
        assert_eq!(slowest_side(&[fast.clone(), fast.clone(), table(1.0499)]), None);
        let mut mixed = table(1.2);
        mixed.0[1][0] = 2.0e-9 * 1.04;
        assert_eq!(slowest_side(&[fast.clone(), mixed, fast.clone()]), None);
        let mut short = table(1.2);
        short.0[1].pop();
        assert_eq!(slowest_side(&[fast.clone(), short]), None);
        assert_eq!(slowest_side(&[]), None);
    }

    #[test]
    fn the_clear_takes_its_slowest_side_state_whole_in_either_order() {
        let side = |delay: f64, transition: f64| [Table(vec![vec![delay]]), Table(vec![vec![transition]]), Table(vec![vec![1.0]])];
        // the slower state has the shorter transition: both figures come from it
        let (slow, fast) = (side(3.0, 0.5), side(2.0, 0.9));
        for order in [vec![slow.clone(), fast.clone()], vec![fast.clone(), slow.clone()]] {
            let found = slowest(&order).unwrap();
            assert_eq!((found[0].0[0][0], found[1].0[0][0]), (3.0, 0.5));
        }
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[side(1.0, 1.0), [Table(vec![vec![1.0, 2.0]]), Table(vec![vec![1.0]]), Table(vec![vec![1.0]])]]).is_err());
    }
}
