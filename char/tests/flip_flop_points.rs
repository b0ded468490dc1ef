// Flip-flop figures at one table point

mod common;

use std::path::{Path, PathBuf};

use common::{parse_library, read_library, root, settle_misses};

use elstak_char::corner::{read_corners, Corner, Kit};
use elstak_char::flipflop::{self, Subckt};
use elstak_char::liberty::Group;
use elstak_char::measure::{ramp, Grid, Table};
use elstak_char::pool::{self, Job};
use elstak_char::history::{self, History, Source, CONSTRAINT_LOAD};
use elstak_char::sequential::{self, Arc, Check, Point, EDGE_START};
use elstak_char::wave::Wave;

const CELL: &str = "DFFR_S1";
/// Runs at a time: the file is sized for two cores.
const WORKERS: usize = 2;
const WAVE: &str = "wave.txt";
/// How far a second simulation, and a hand calculation, may lie from the table.
const SECOND: f64 = 0.10;
const HAND: f64 = 0.25;
/// The two loads of the hand calculation.
const LIGHT: f64 = 80e-15;
const HEAVY: f64 = 200e-15;

/// One corner of a flip-flop: its Liberty, the models and the extracted netlist.
struct Bench {
    cell: &'static str,
    corner: Corner,
    header: String,
    spiceinit: String,
    library: Group,
    subckt: Subckt,
}

/// The runs need the Liberty of `make char` under build/lib, the netlists of `make extract`
/// and the kit under PDK_ROOT; a missing one fails the test. Each run starts at time 0 and
/// passes a real clock cycle before its measured edge, as the characteriser's histories do,
/// but never from a snapshot.
fn bench(cell: &'static str, name: &str) -> Bench {
    let corners = read_corners(&root().join("signoff/elstak.limits.toml")).unwrap();
    let corner = corners.into_iter().find(|corner| corner.name == name).unwrap_or_else(|| panic!("no corner {name}"));
    let kit = Kit::find(std::env::var("PDK_ROOT").ok().as_deref()).unwrap();
    let library = read_library(&root().join("build/lib").join(format!("{}.lib", corner.library_name()))).unwrap();
    let netlist = root().join("build/extracted").join(format!("{cell}.spice"));
    assert!(netlist.is_file(), "{}: run make extract first", netlist.display());
    let subckt = flipflop::read(&netlist, cell).unwrap();
    Bench { cell, header: corner.header(&kit), spiceinit: kit.spiceinit(), corner, library, subckt }
}

// Liberty

/// One table of a flip-flop in s, over its two indices: slews in s, then loads in F or, for a
/// constraint, the clock's slew in s.
struct Lookup {
    place: String,
    index: Grid,
    values: Table,
}

impl Lookup {
    /// The value at a point, between entries by interpolation; a point off the index is an error.
    fn at(&self, first: f64, second: f64) -> Result<f64, String> {
        self.values.at(&self.index, first, second).map_err(|error| format!("{}: {error}", self.place))
    }
}

/// The table `kind` of the one timing group of `pin` with `related` and `timing_type`.
fn lookup(library: &Group, cell: &str, pin: &str, related: &str, timing_type: &str, kind: &str) -> Result<Lookup, String> {
    let place = format!("{cell} pin {pin}, {timing_type} to {related}, {kind}");
    let found = library.named("cell", cell).ok_or_else(|| format!("{place}: the library has no cell {cell}"))?;
    let found = found.named("pin", pin).ok_or_else(|| format!("{place}: the cell has no pin {pin}"))?;
    let timings: Vec<&Group> =
        found.all("timing").filter(|timing| timing.get("related_pin") == Some(related) && timing.get("timing_type") == Some(timing_type)).collect();
    let [timing] = timings.as_slice() else { return Err(format!("{place}: {} timing groups, not one", timings.len())) };
    let tables: Vec<&Group> = timing.all(kind).collect();
    let [table] = tables.as_slice() else { return Err(format!("{place}: {} tables, not one", tables.len())) };
    let second_scale = if kind.ends_with("_constraint") { 1e-9 } else { 1e-12 };
    let numbers = |name: &str, scale: f64| -> Result<Vec<f64>, String> {
        let values = table.numbers(name).map_err(|error| format!("{place}: {error}"))?;
        Ok(values.iter().map(|value| value * scale).collect())
    };
    let (rows, columns, values) = (numbers("index_1", 1e-9)?, numbers("index_2", second_scale)?, numbers("values", 1e-9)?);
    if rows.len() < 2 || columns.len() < 2 || values.len() != rows.len() * columns.len() {
        return Err(format!("{place}: {} values over an index of {} by {}", values.len(), rows.len(), columns.len()));
    }
    if [&rows, &columns].iter().any(|index| index.windows(2).any(|pair| pair[1] <= pair[0])) {
        return Err(format!("{place}: an index does not rise"));
    }
    let values = Table(values.chunks(columns.len()).map(<[f64]>::to_vec).collect());
    Ok(Lookup { place, index: Grid { slews: rows, loads: columns }, values })
}

/// The table point of every run here: the middle of the constraint index, for data and clock.
fn middle_point(library: &Group, cell: &str) -> Result<(f64, f64), String> {
    let setup = lookup(library, cell, "D", "CLK", "setup_rising", "rise_constraint")?;
    let middle = |index: &[f64]| index[index.len() / 2];
    Ok((middle(&setup.index.slews), middle(&setup.index.loads)))
}

/// CLK to Q of one edge of Q at a clock slew and load.
fn clock_to_q_table(library: &Group, cell: &str, q_rises: bool, clock_slew: f64, load: f64) -> Result<f64, String> {
    lookup(library, cell, "Q", "CLK", "rising_edge", if q_rises { "cell_rise" } else { "cell_fall" })?.at(clock_slew, load)
}

/// A constraint of D or RN at a data and clock slew.
fn constraint_table(library: &Group, cell: &str, point: &Point) -> Result<f64, String> {
    let (pin, timing_type) = match point.check {
        Check::Setup => ("D", "setup_rising"),
        Check::Hold => ("D", "hold_rising"),
        Check::Recovery => ("RN", "recovery_rising"),
        Check::Removal => ("RN", "removal_rising"),
    };
    let kind = if point.rises { "rise_constraint" } else { "fall_constraint" };
    lookup(library, cell, pin, "CLK", timing_type, kind)?.at(point.data_slew, point.clock_slew)
}

// Comparisons

/// Whether `found` lies within `share` of `reference` on either side; exactly at the share
/// passes. A reference that is no positive time, or a figure that is not finite, cannot
/// decide and is an error.
fn within(found: f64, reference: f64, share: f64) -> Result<bool, String> {
    if !(reference > 0.0 && reference.is_finite() && found.is_finite()) {
        return Err(format!("{found:e} s against {reference:e} s cannot be compared"));
    }
    Ok((found - reference).abs() <= share * reference * (1.0 + 1e-9))
}

fn percent(found: f64, reference: f64) -> String {
    format!("{:+.2}%", (found / reference - 1.0) * 100.0)
}

fn words(pass: bool) -> &'static str {
    if pass {
        "pass"
    } else {
        "fail"
    }
}

/// Compares a figure with its table value and prints both, with the value of a table that a
/// swapped edge or arc would read where there is one. A miss goes to `misses` under `key`, its
/// row in signoff/pending; a comparison that cannot decide fails the test.
fn compare(key: String, what: &str, found: f64, table: (&str, f64), other: Option<(&str, f64)>, share: f64, misses: &mut Vec<(String, String)>) {
    let (name, reference) = table;
    let mut line = format!("{what}: {:.1} ps against {name} {:.1} ps, {}", found * 1e12, reference * 1e12, percent(found, reference));
    let pass = within(found, reference, share).unwrap_or_else(|error| panic!("{what}: {error}"));
    line += &format!(", {} within {:.0}%", words(pass), share * 100.0);
    if !pass {
        misses.push((key, line.clone()));
    }
    if let Some((other_name, other_value)) = other {
        let would = within(found, other_value, share).map_or("could not decide", |pass| if pass { "would also pass" } else { "would fail" });
        line += &format!("; {other_name} {:.1} ps {would} ({})", other_value * 1e12, percent(found, other_value));
    }
    println!("{line}");
}

/// The slowest of some named delays; none is an error, never a zero.
fn slowest(delays: &[(String, f64)]) -> Result<(String, f64), String> {
    delays.iter().max_by(|a, b| a.1.total_cmp(&b.1)).cloned().ok_or_else(|| "no delay was measured".to_string())
}

/// How much a delay grows between two loads where one current charges them: the extra
/// charge to half the supply over the current.
fn hand_growth(light: f64, heavy: f64, vdd: f64, current: f64) -> f64 {
    (heavy - light) * vdd / 2.0 / current
}

// Runs

/// A transient run of `history` from time 0 to `end`, which writes Q and the inputs.
fn transient(bench: &Bench, name: &str, history: &History, end: f64) -> Job {
    let vdd = bench.corner.vdd;
    let title = format!("elstak char test: {} {name} at {}", bench.cell, bench.corner.name);
    let mut deck = history::deck(&title, &bench.header, &bench.subckt, vdd, flipflop::TIGHT, None).unwrap();
    deck += ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=10\n";
    deck += &history::wave_lines(history, vdd, 0.0, end, WAVE).unwrap().join("\n");
    deck += "\n.endc\n.end\n";
    Job { folder: folder(bench, name), deck, spiceinit: bench.spiceinit.clone() }
}

fn folder(bench: &Bench, name: &str) -> PathBuf {
    root().join("build/char/tests/flip_flop_points").join(format!("{}.{name}.{}", bench.cell, bench.corner.name))
}

fn wave(job: &Job) -> Result<Wave, String> {
    let place = job.folder.join(WAVE).display().to_string();
    let text = pool::read(&job.folder, WAVE).map_err(|error| error.to_string())?;
    Wave::parse(&text, &place).map_err(|error| error.to_string())
}

/// The level of a column at `at`, from the last point at or before it.
fn level(wave: &Wave, name: &str, at: f64) -> Result<f64, String> {
    let values = wave.column(name).map_err(|error| error.to_string())?;
    let time = wave.time();
    if at < time[0] || at > wave.end() {
        return Err(format!("{name} at {at:e} s lies outside the run"));
    }
    Ok(values[time.partition_point(|&t| t <= at) - 1])
}

/// The end of a point's run: the clock edge, then twice the table's CLK to Q.
fn point_end(point: &Point, expected: f64) -> f64 {
    let (_, _, edge) = point.clock_times();
    edge + ramp(point.clock_slew) / 2.0 + 2.0 * expected
}

/// CLK to Q of a point's run. Q must stand at the rail opposite its edge as the clock edge
/// starts, where the cycle before left it, and cross after the edge.
fn point_delay(wave: &Wave, point: &Point, vdd: f64) -> Result<f64, String> {
    let (_, _, edge) = point.clock_times();
    let before = level(wave, "v(q)", edge - ramp(point.clock_slew) / 2.0)?;
    let stored = if point.q_rises() { before <= 0.1 * vdd } else { before >= 0.9 * vdd };
    if !stored {
        return Err(format!("Q is at {before:.3} V as the clock edge starts, not at the rail opposite its edge"));
    }
    sequential::clock_to_q(wave, point, 0.0, vdd)
        .map_err(|error| error.to_string())?
        .ok_or_else(|| "Q does not switch at the clock edge".to_string())
}

/// A clear run: the side state's clock cycles as the characteriser sets them, then RN falls
/// at `slew` where the characteriser's run from its snapshot would. Returns the run's end.
fn clear_history(arc: &Arc, slew: f64) -> (History, f64) {
    let (mut history, at) = arc.settle();
    history.rn = Source::steady(true).then(at + EDGE_START + ramp(slew) / 2.0, slew);
    history.load = CONSTRAINT_LOAD;
    (history, at + Arc::end(slew, CONSTRAINT_LOAD))
}

/// RN to Q of a clear run, from Q at 1.
fn clear_delay(wave: &Wave, vdd: f64) -> Result<f64, String> {
    let half = vdd / 2.0;
    let rn = wave.crossing("v(rn)", half, false, 0.0).map_err(|error| error.to_string())?;
    let before = level(wave, "v(q)", rn)?;
    if before < 0.9 * vdd {
        return Err(format!("Q is at {before:.3} V as RN falls, not at 1"));
    }
    let q = wave.crossing("v(q)", half, false, rn).map_err(|error| error.to_string())?;
    Ok(q - rn)
}

/// The gate of Q's output stage: the one net on the gates of the devices with Q on a diffusion.
fn output_gate(subckt: &Subckt) -> Result<String, String> {
    let mut gates: Vec<&str> = subckt.devices.iter().filter(|device| device.drain == "Q" || device.source == "Q").map(|device| device.gate.as_str()).collect();
    gates.sort();
    gates.dedup();
    match gates.as_slice() {
        [gate] => Ok(gate.to_string()),
        _ => Err(format!("{}: the devices on Q have the gates {gates:?}, not one", subckt.name)),
    }
}

/// How long Q is held at each level in an output-stage run.
const HOLD: f64 = 2e-9;

/// The deck of the output stage's current with its gate at VDD (`pull_down`) or at 0: Q
/// held by v_q at the start of its edge for HOLD, then at half the supply for HOLD. With CLK
/// low the master follows D and only the slave latch, on the output stage's gate, holds a
/// state. An operating point can come out in the other state of the latch whatever its
/// nodeset (gmin stepping failed and the PMOS case came out with its gate at VDD), so the
/// gate is set with .ic and a short run holds it, as in the leakage runs.
fn on_current_deck(bench: &Bench, gate: &str, pull_down: bool) -> String {
    let vdd = bench.corner.vdd;
    let volts = |high: bool| if high { vdd } else { 0.0 };
    let title = format!("elstak char test: {} output stage, gate at {}", bench.cell, volts(pull_down));
    let mut deck = flipflop::top_level(&title, &bench.header, &bench.subckt, vdd, flipflop::TIGHT);
    let (start, half) = (volts(pull_down), vdd / 2.0);
    deck += &format!("v_clk CLK 0 0\nv_d D 0 {}\nv_rn RN 0 {vdd}\n", volts(!pull_down));
    deck += &format!("v_q Q 0 pwl(0 {start} {HOLD:e} {start} {:e} {half})\n", HOLD + 10e-12);
    deck += &format!(".ic v({gate})={}\n", volts(pull_down));
    deck += ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=10\n";
    deck += &format!("tran 10p {:e} 0 50p\nwrdata {WAVE} i(v_q) v({gate})\n.endc\n.end\n", 2.0 * HOLD);
    deck
}

/// The mean on-current of an output-stage run, at the end of each hold: Q at the start of
/// its edge and at its middle. The gate must stand at its level throughout.
fn on_current(wave: &Wave, gate: &str, pull_down: bool, vdd: f64) -> Result<f64, String> {
    let levels = wave.column(&format!("v({gate})")).map_err(|error| error.to_string())?;
    let held = |level: f64| if pull_down { level >= 0.9 * vdd } else { level <= 0.1 * vdd };
    if let Some(level) = levels.iter().copied().find(|level| !held(*level)) {
        return Err(format!("the output stage's gate reaches {level:.3} V, out of the stored state"));
    }
    let start = level(wave, "i(v_q)", 0.95 * HOLD)?;
    let middle = level(wave, "i(v_q)", 1.95 * HOLD)?;
    Ok((start.abs() + middle.abs()) / 2.0)
}

// Second simulations at the Liberty values

#[test]
fn setup_and_recovery_at_their_liberty_values_give_the_table_clock_to_q() {
    let bench = bench(CELL, "tt");
    let vdd = bench.corner.vdd;
    let (data_slew, clock_slew) = middle_point(&bench.library, CELL).unwrap();
    println!("{CELL} at tt, data slew {:.3} ns, clock slew {:.3} ns, Q loaded with {:.0} fF", data_slew * 1e9, clock_slew * 1e9, CONSTRAINT_LOAD * 1e15);

    // place each edge at its Liberty value
    let cases = [(Check::Setup, true, "setup_rise"), (Check::Setup, false, "setup_fall"), (Check::Recovery, true, "recovery")];
    let mut runs = Vec::new();
    for (check, rises, name) in cases {
        let point = Point { check, rises, data_slew, clock_slew };
        let offset = constraint_table(&bench.library, CELL, &point).unwrap();
        let expected = clock_to_q_table(&bench.library, CELL, point.q_rises(), clock_slew, CONSTRAINT_LOAD).unwrap();
        let other = clock_to_q_table(&bench.library, CELL, !point.q_rises(), clock_slew, CONSTRAINT_LOAD).unwrap();
        let job = transient(&bench, name, &point.history(Some(offset), 0.0, CONSTRAINT_LOAD), point_end(&point, expected));
        runs.push((name, point, offset, expected, other, job));
    }
    println!("running {} runs from time 0", runs.len());
    let jobs: Vec<Job> = runs.iter().map(|run| run.5.clone()).collect();
    pool::run(&jobs, WORKERS, "ngspice").unwrap();

    // compare CLK to Q with the table of its edge
    let mut failures = Vec::new();
    let mut misses = Vec::new();
    for (name, point, offset, expected, other, job) in &runs {
        let what = format!("{name} at {:.1} ps: CLK to Q", offset * 1e12);
        let (table, other_table) = if point.q_rises() { ("cell_rise", "the other edge's cell_fall") } else { ("cell_fall", "the other edge's cell_rise") };
        match wave(job).and_then(|wave| point_delay(&wave, point, vdd)) {
            Ok(found) => compare(format!("{SECOND_SIM}tt:{name}"), &what, found, (table, *expected), Some((other_table, *other)), SECOND, &mut misses),
            Err(error) => failures.push(format!("{}: {error}", job.folder.display())),
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    settle_misses(SECOND_SIM, &misses);
}

/// Where signoff/pending lists the misses of each check.
const SECOND_SIM: &str = "plan:char:second_sim:";
const CLEAR_SIM: &str = "plan:char:clear_sim:";
const HAND_CALC: &str = "plan:char:hand_clock_to_q:";
const D_PULSE: &str = "plan:char:d_pulse:";

#[test]
fn the_clear_gives_the_table_rn_to_q_in_its_slowest_side_state() {
    let bench = bench(CELL, "tt");
    let vdd = bench.corner.vdd;
    let (slew, _) = middle_point(&bench.library, CELL).unwrap();
    let expected = lookup(&bench.library, CELL, "Q", "RN", "clear", "cell_fall").unwrap().at(slew, CONSTRAINT_LOAD).unwrap();
    let clock_fall = clock_to_q_table(&bench.library, CELL, false, slew, CONSTRAINT_LOAD).unwrap();
    println!("{CELL} at tt, RN slew {:.3} ns, Q loaded with {:.0} fF", slew * 1e9, CONSTRAINT_LOAD * 1e15);

    // clear Q from 1 in every side state that the table takes its slowest from
    let arcs: Vec<Arc> = Arc::ALL.iter().copied().filter(|arc| matches!(arc, Arc::Clear { .. })).collect();
    let jobs: Vec<Job> = arcs
        .iter()
        .map(|arc| {
            let (history, end) = clear_history(arc, slew);
            transient(&bench, &arc.key(), &history, end)
        })
        .collect();
    println!("running {} runs from time 0", jobs.len());
    pool::run(&jobs, WORKERS, "ngspice").unwrap();

    // compare the slowest with the clear table
    let mut delays = Vec::new();
    let mut failures = Vec::new();
    for (arc, job) in arcs.iter().zip(&jobs) {
        match wave(job).and_then(|wave| clear_delay(&wave, vdd)) {
            Ok(delay) => {
                println!("{}: RN to Q {:.1} ps", arc.key(), delay * 1e12);
                delays.push((arc.key(), delay));
            }
            Err(error) => failures.push(format!("{}: {error}", job.folder.display())),
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    let (state, found) = slowest(&delays).unwrap();
    let mut misses = Vec::new();
    compare(format!("{CLEAR_SIM}tt"), &format!("clear, slowest in {state}: RN to Q"), found, ("clear cell_fall", expected), Some(("the CLK to Q arc's cell_fall", clock_fall)), SECOND, &mut misses);
    settle_misses(CLEAR_SIM, &misses);
}

// Hand calculation

/// Between two loads at one clock slew, CLK to Q grows by the extra charge to half the supply
/// over the output stage's on-current: the NMOS stack's for a falling Q, the PMOS stack's for
/// a rising Q, each from a run of the extracted netlist held in its state with Q held by a
/// source.
#[test]
fn clock_to_q_grows_with_the_load_by_its_charge_over_the_output_current() {
    let bench = bench(CELL, "tt");
    let vdd = bench.corner.vdd;
    let (_, clock_slew) = middle_point(&bench.library, CELL).unwrap();
    let gate = output_gate(&bench.subckt).unwrap();

    // measure each stack's current
    let jobs: Vec<Job> = [true, false]
        .iter()
        .map(|&pull_down| Job {
            folder: folder(&bench, if pull_down { "on_current_nmos" } else { "on_current_pmos" }),
            deck: on_current_deck(&bench, &gate, pull_down),
            spiceinit: bench.spiceinit.clone(),
        })
        .collect();
    println!("{CELL} at tt: running {} runs of the output stage with Q held, gate {gate}", jobs.len());
    pool::run(&jobs, WORKERS, "ngspice").unwrap();
    let current = |job: &Job, pull_down: bool| {
        wave(job).and_then(|wave| on_current(&wave, &gate, pull_down, vdd)).unwrap_or_else(|error| panic!("{}: {error}", job.folder.display()))
    };
    let (nmos, pmos) = (current(&jobs[0], true), current(&jobs[1], false));
    println!("NMOS stack {:.1} uA, PMOS stack {:.1} uA", nmos * 1e6, pmos * 1e6);

    // compare the table's growth with the hand figure of each edge
    let mut misses = Vec::new();
    for (q_rises, current, other) in [(false, nmos, pmos), (true, pmos, nmos)] {
        let table = |load: f64| clock_to_q_table(&bench.library, CELL, q_rises, clock_slew, load).unwrap();
        let growth = table(HEAVY) - table(LIGHT);
        let hand = hand_growth(LIGHT, HEAVY, vdd, current);
        let swapped = hand_growth(LIGHT, HEAVY, vdd, other);
        let (edge, stack, other_stack) = if q_rises { ("Q rising", "PMOS", "NMOS") } else { ("Q falling", "NMOS", "PMOS") };
        let what = format!("{edge}, clock slew {:.3} ns, {:.0} to {:.0} fF: the table grows", clock_slew * 1e9, LIGHT * 1e15, HEAVY * 1e15);
        let key = format!("{HAND_CALC}tt:{}", if q_rises { "rise" } else { "fall" });
        compare(key, &what, growth, (&format!("the hand figure from the {stack} stack"), hand), None, HAND, &mut misses);
        let would = within(growth, swapped, HAND).map_or("could not decide", |pass| if pass { "would also pass" } else { "would fail" });
        println!("  the {other_stack} stack's {:.1} uA would give {:.1} ps, which {would} ({})", other * 1e6, swapped * 1e12, percent(growth, swapped));
    }
    settle_misses(HAND_CALC, &misses);
}

// A D pulse at setup and hold together

/// The slews of the D-pulse runs, data and clock alike: at 0.5 ns DFFR_S1's falling pulse sits
/// at the ramp bound.
const PULSE_SLEWS: [f64; 2] = [0.5e-9, 0.02e-9];
/// How much earlier than the Liberty setup the pulse may also arrive.
const EARLIER: [f64; 3] = [0.0, 0.3e-9, 1e-9];

/// A high pulse, D rising at the setup of a rising D and falling at the hold of a falling
/// return, is a hold run of a falling return; a low pulse the other way round. Each follows a
/// clock cycle that stored the opposite value. The same pulse also arrives 0.3 and 1 ns
/// earlier with its return where it was, because the hold was taken with D arriving at the
/// setup and must also hold for a wider pulse.
#[test]
fn a_d_pulse_at_setup_and_hold_together_is_captured_at_tt_and_ss() {
    let mut failures = Vec::new();
    let mut misses = Vec::new();
    for cell in ["DFFR_S1", "DFFR_N1"] {
        for name in ["tt", "ss"] {
            let bench = bench(cell, name);
            let vdd = bench.corner.vdd;

            // place D's two edges at the setup and hold of one point
            let mut runs = Vec::new();
            for slew in PULSE_SLEWS {
                for (returns_rising, pulse) in [(false, "pulse_high"), (true, "pulse_low")] {
                    let point = Point { check: Check::Hold, rises: returns_rising, data_slew: slew, clock_slew: slew };
                    let arriving = Point { check: Check::Setup, rises: !returns_rising, ..point.clone() };
                    let setup = constraint_table(&bench.library, cell, &arriving).unwrap();
                    let hold = constraint_table(&bench.library, cell, &point).unwrap();
                    let expected = clock_to_q_table(&bench.library, cell, point.q_rises(), slew, CONSTRAINT_LOAD).unwrap();
                    for earlier in EARLIER {
                        let key = format!("{cell}:{name}:s{:.0}:{pulse}:e{:.0}", slew * 1e12, earlier * 1e12);
                        let job = transient(&bench, &key.replace(':', "."), &point.history(Some(hold), setup + earlier, CONSTRAINT_LOAD), point_end(&point, expected));
                        runs.push((key, point.clone(), setup, hold, earlier, expected, job));
                    }
                }
            }
            println!("{cell} at {name}: running {} runs from time 0", runs.len());
            let jobs: Vec<Job> = runs.iter().map(|run| run.6.clone()).collect();
            pool::run(&jobs, WORKERS, "ngspice").unwrap();

            // compare CLK to Q with the table of its edge
            for (key, point, setup, hold, earlier, expected, job) in &runs {
                let what = format!(
                    "{key}: slews {:.2} ns, D at setup {:.1} ps + {:.0} ps and hold {:.1} ps: CLK to Q",
                    point.data_slew * 1e9,
                    setup * 1e12,
                    earlier * 1e12,
                    hold * 1e12
                );
                let table = if point.q_rises() { "cell_rise" } else { "cell_fall" };
                match wave(job).and_then(|wave| point_delay(&wave, point, vdd)) {
                    Ok(found) => compare(format!("{D_PULSE}{key}"), &what, found, (table, *expected), None, SECOND, &mut misses),
                    Err(error) => failures.push(format!("{}: {error}", job.folder.display())),
                }
            }
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
    settle_misses(D_PULSE, &misses);
}

// The comparisons and readers on made-up figures

#[test]
fn a_figure_just_inside_ten_percent_passes_and_one_just_past_it_fails() {
    let table = 1.41531e-9;
    assert!(within(table * 1.0999, table, SECOND).unwrap());
    assert!(within(table * 1.10, table, SECOND).unwrap());
    assert!(!within(table * 1.1001, table, SECOND).unwrap());
    assert!(within(table * 0.9001, table, SECOND).unwrap());
    assert!(!within(table * 0.8999, table, SECOND).unwrap());
    let mut misses = Vec::new();
    compare("key:inside".into(), "inside", table * 1.0999, ("cell_rise", table), Some(("the other edge's cell_fall", 1.17e-9)), SECOND, &mut misses);
    assert!(misses.is_empty());
    compare("key:past".into(), "past", table * 1.1001, ("cell_rise", table), None, SECOND, &mut misses);
    assert_eq!(misses.len(), 1);
    assert_eq!(misses[0].0, "key:past");
    assert!(misses[0].1.starts_with("past"), "{}", misses[0].1);
}

#[test]
fn a_figure_just_inside_twenty_five_percent_passes_and_one_just_past_it_fails() {
    let hand = 0.625e-9;
    assert!(within(hand * 1.2499, hand, HAND).unwrap());
    assert!(!within(hand * 1.2501, hand, HAND).unwrap());
    assert!(within(hand * 0.7501, hand, HAND).unwrap());
    assert!(!within(hand * 0.7499, hand, HAND).unwrap());
}

#[test]
fn a_reference_that_is_no_positive_time_cannot_decide() {
    assert!(within(1e-9, 0.0, SECOND).is_err());
    assert!(within(1e-9, -1e-9, SECOND).is_err());
    assert!(within(1e-9, f64::NAN, SECOND).is_err());
    assert!(within(f64::INFINITY, 1e-9, SECOND).is_err());
    let zero = std::panic::catch_unwind(|| compare("key:zero".into(), "zero", 1e-9, ("cell_rise", 0.0), None, SECOND, &mut Vec::new()));
    let message = zero.unwrap_err().downcast::<String>().unwrap();
    assert!(message.contains("cannot be compared"), "{message}");
}

#[test]
fn the_slowest_side_state_wins_in_either_order() {
    let (slow, fast) = (("rn_fall_c1_d0".to_string(), 1.84e-9), ("rn_fall_c0_d1".to_string(), 1.52e-9));
    assert_eq!(slowest(&[slow.clone(), fast.clone()]).unwrap(), slow);
    assert_eq!(slowest(&[fast, slow.clone()]).unwrap(), slow);
    assert!(slowest(&[]).unwrap_err().contains("no delay"));
}

#[test]
fn the_hand_growth_is_the_extra_charge_over_the_current() {
    // 120 fF to 1.65 V is 198 fC, which 300 uA moves in 660 ps
    let growth = hand_growth(LIGHT, HEAVY, 3.3, 300e-6);
    assert!((growth - 660e-12).abs() < 1e-15, "{growth:e}");
}

/// A library with DFFR_S1's CLK to Q rise and setup tables on a 2 x 2 index.
const LIBRARY: &str = "library (x) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, pf);\n  cell (DFFR_S1) {\n\
    pin (D) {\n      timing () {\n        related_pin : \"CLK\";\n        timing_type : setup_rising;\n\
    rise_constraint (constraint_2x2) {\n          index_1 (\"0.02, 0.5\");\n          index_2 (\"0.02, 0.5\");\n\
    values ( \"0.6, 0.5\", \"0.7, 0.6\" );\n        }\n      }\n    }\n\
    pin (Q) {\n      timing () {\n        related_pin : \"CLK\";\n        timing_type : rising_edge;\n\
    cell_rise (delay_2x2) {\n          index_1 (\"0.1, 0.5\");\n          index_2 (\"0.01, 0.2\");\n\
    values ( \"1.2, 2.8\", \"1.4, 3.0\" );\n        }\n      }\n    }\n  }\n}\n";

#[test]
fn reads_a_table_at_an_entry_and_between_entries_on_the_file_index() {
    let library = parse_library(LIBRARY, "made up").unwrap();
    let rise = clock_to_q_table(&library, CELL, true, 0.5e-9, 0.01e-12).unwrap();
    assert!((rise - 1.4e-9).abs() < 1e-15, "{rise:e}");
    let between = clock_to_q_table(&library, CELL, true, 0.3e-9, 0.105e-12).unwrap();
    assert!((between - 2.1e-9).abs() < 1e-15, "{between:e}");
    assert!(clock_to_q_table(&library, CELL, true, 1e-9, 0.01e-12).unwrap_err().contains("outside"));
    let setup = Point { check: Check::Setup, rises: true, data_slew: 0.5e-9, clock_slew: 0.02e-9 };
    assert!((constraint_table(&library, CELL, &setup).unwrap() - 0.7e-9).abs() < 1e-15);
    assert_eq!(middle_point(&library, CELL).unwrap(), (0.5e-9, 0.5e-9));
}

#[test]
fn a_missing_or_garbled_liberty_or_a_missing_table_fails_with_a_clear_message() {
    let missing = read_library(Path::new("/nonexistent/elstak_typ_3p30V_25C.lib")).unwrap_err();
    assert!(missing.contains("/nonexistent/elstak_typ_3p30V_25C.lib") && missing.contains("make char"), "{missing}");
    assert!(parse_library(&LIBRARY[..LIBRARY.len() / 2], "truncated").unwrap_err().starts_with("truncated"));
    assert!(parse_library(&LIBRARY.replace("\"1ns\"", "\"1ps\""), "units").unwrap_err().contains("time_unit"));
    assert!(parse_library(&LIBRARY.replace("(1, pf)", "(1, ff)"), "units").unwrap_err().contains("capacitive_load_unit"));
    let library = parse_library(LIBRARY, "made up").unwrap();
    let no_fall = clock_to_q_table(&library, CELL, false, 0.5e-9, 0.01e-12).unwrap_err();
    assert!(no_fall.contains("cell_fall") && no_fall.contains("0 tables"), "{no_fall}");
    let hold = Point { check: Check::Hold, rises: true, data_slew: 0.5e-9, clock_slew: 0.5e-9 };
    assert!(constraint_table(&library, CELL, &hold).unwrap_err().contains("hold_rising"));
    let garbled = parse_library(&LIBRARY.replace("1.4, 3.0", "1.4, 3.0x"), "garbled").unwrap();
    assert!(clock_to_q_table(&garbled, CELL, true, 0.5e-9, 0.01e-12).unwrap_err().contains("not a number"));
    let short = parse_library(&LIBRARY.replace("\"1.4, 3.0\"", "\"1.4\""), "short").unwrap();
    assert!(clock_to_q_table(&short, CELL, true, 0.5e-9, 0.01e-12).unwrap_err().contains("3 values"));
    let other = parse_library(&LIBRARY.replace("DFFR_S1", "DFFR_N1"), "other").unwrap();
    assert!(clock_to_q_table(&other, CELL, true, 0.5e-9, 0.01e-12).unwrap_err().contains("no cell DFFR_S1"));
}

/// A run of made-up waveforms: CLK rising through 50% at `clock`, Q from `from` to the other
/// rail through 50% `delay` later, RN falling through 50% at `reset`.
fn made_up(clock: f64, from: f64, delay: f64, reset: f64) -> Wave {
    let mut text = String::from(" time v(q) v(clk) v(rn)\n");
    for step in 0..=2000 {
        let t = 20e-9 * step as f64 / 2000.0;
        let clk = ((t - clock) / 0.1e-9 + 0.5).clamp(0.0, 1.0) * 3.3;
        let rn = (0.5 - (t - reset) / 0.1e-9).clamp(0.0, 1.0) * 3.3;
        let share = ((t - clock - delay) / 0.2e-9 + 0.5).clamp(0.0, 1.0);
        text += &format!(" {t:e} {} {clk} {rn}\n", from + (3.3 - 2.0 * from) * share);
    }
    Wave::parse(&text, "made up").unwrap()
}

#[test]
fn a_run_whose_q_starts_at_the_wrong_rail_or_never_switches_fails() {
    let point = Point { check: Check::Setup, rises: true, data_slew: 0.5e-9, clock_slew: 0.02e-9 };
    let (_, _, edge) = point.clock_times();
    let found = point_delay(&made_up(edge, 0.0, 1.4e-9, 30e-9), &point, 3.3).unwrap();
    assert!((found - 1.4e-9).abs() < 2e-12, "{found:e}");
    assert!(point_delay(&made_up(edge, 3.3, 1.4e-9, 30e-9), &point, 3.3).unwrap_err().contains("not at the rail"));
    assert!(point_delay(&made_up(edge, 0.0, 30e-9, 30e-9), &point, 3.3).unwrap_err().contains("does not switch"));
    // a clear from 1: Q falls 1.8 ns after RN, or starts at 0
    let clear = clear_delay(&made_up(6e-9, 3.3, 1.8e-9, 6e-9), 3.3).unwrap();
    assert!((clear - 1.8e-9).abs() < 2e-12, "{clear:e}");
    assert!(clear_delay(&made_up(6e-9, 0.0, 1.8e-9, 6e-9), 3.3).unwrap_err().contains("not at 1"));
    assert!(clear_delay(&made_up(6e-9, 3.3, 30e-9, 6e-9), 3.3).is_err());
}

#[test]
fn the_output_gate_is_the_one_net_on_the_gates_of_q() {
    let netlist = ".subckt DFFR_X CLK D RN Q VDD VSS\nXN1 Q SA M VSS sg13_hv_nmos w=1u l=0.45u\nXN2 M SA VSS VSS sg13_hv_nmos w=1u l=0.45u\n\
        XP1 Q SA VDD VDD sg13_hv_pmos w=2u l=0.45u\n.ends DFFR_X\n";
    assert_eq!(output_gate(&flipflop::parse(netlist, "DFFR_X", "made up").unwrap()).unwrap(), "SA");
    let split = flipflop::parse(&netlist.replace("XP1 Q SA", "XP1 Q SB"), "DFFR_X", "made up").unwrap();
    assert!(output_gate(&split).unwrap_err().contains("not one"));
}

#[test]
fn the_on_current_is_the_mean_of_both_holds_and_a_gate_that_leaves_its_state_fails() {
    // -300 uA with Q at the start of its edge, -250 uA at its middle
    let text = |gate: f64| format!(" time i(v_q) v(sa)\n 0 -3e-4 3.3\n {:e} -3e-4 3.3\n {:e} -2.5e-4 {gate}\n {:e} -2.5e-4 3.3\n", HOLD, HOLD + 10e-12, 2.0 * HOLD);
    let held = Wave::parse(&text(3.3), "held").unwrap();
    let current = on_current(&held, "sa", true, 3.3).unwrap();
    assert!((current - 275e-6).abs() < 1e-12, "{current:e}");
    let lost = Wave::parse(&text(2.9), "lost").unwrap();
    assert!(on_current(&lost, "sa", true, 3.3).unwrap_err().contains("out of the stored state"));
    assert!(on_current(&held, "sa", false, 3.3).is_err());
}
