// Tables between their index points
//
// The runs need the netlists of `make extract`, build/lib of `make char` and the kit under
// PDK_ROOT; a missing one fails the test.

mod common;

use std::path::{Path, PathBuf};

use common::{read_library, root, settle_misses};

use elstak_char::cells::{self, CellDef};
use elstak_char::corner::{read_corners, Corner, Kit};
use elstak_char::deck::{self, Dut, Run};
use elstak_char::figures::{lib_table, LibTable};
use elstak_char::flipflop;
use elstak_char::liberty;
use elstak_char::logic::{arcs, Arc};
use elstak_char::measure::{self, Grid, Probes, Table};
use elstak_char::pool::{self, Job};
use elstak_char::sequential;
use elstak_char::wave::Wave;

/// Where between two index points each checked point lies, on either axis. A quarter of the
/// way finds the worst error of the steep low end of a step, where the middle misses it.
const FRACTIONS: [f64; 2] = [0.25, 0.5];

/// The largest error a point may have: 5% of the simulated value, or 2 ps where that is larger.
fn bar(simulated: f64) -> f64 {
    (0.05 * simulated.abs()).max(2e-12)
}

fn within(simulated: f64, table: f64) -> bool {
    (table - simulated).abs() <= bar(simulated)
}

fn same_index(a: &Grid, b: &Grid) -> bool {
    let same = |x: &[f64], y: &[f64]| x.len() == y.len() && x.iter().zip(y).all(|(x, y)| (x - y).abs() <= 1e-9 * y.abs());
    same(&a.slews, &b.slews) && same(&a.loads, &b.loads)
}

/// The delay and transition tables of one output edge.
struct Edge {
    delay: LibTable,
    transition: LibTable,
}

/// The tables of `cell` from `related` to `pin` in the Liberty file read from `path`: the
/// rising edge, then the falling one. For a flip-flop, the timing from CLK is its CLK to Q.
fn read_tables(library: &liberty::Group, path: &Path, cell: &str, pin: &str, related: &str) -> Result<[Edge; 2], String> {
    let place = path.display();
    let group = library.named("cell", cell).ok_or_else(|| format!("{place}: no cell {cell}"))?;
    let output = group.named("pin", pin).ok_or_else(|| format!("{place}: {cell} has no pin {pin}"))?;
    let timing = output
        .all("timing")
        .find(|timing| timing.get("related_pin") == Some(related))
        .ok_or_else(|| format!("{place}: {cell} {pin} has no timing from {related}"))?;
    let table = |kind: &str| lib_table(library, timing, kind, false).map_err(|error| format!("{place}: {cell} {pin}: {error}"));
    Ok([
        Edge { delay: table("cell_rise")?, transition: table("rise_transition")? },
        Edge { delay: table("cell_fall")?, transition: table("fall_transition")? },
    ])
}

/// The points between the index points of `index`.
fn between(index: &[f64]) -> Vec<f64> {
    index.windows(2).flat_map(|pair| FRACTIONS.iter().map(move |share| pair[0] + share * (pair[1] - pair[0]))).collect()
}

/// One point as simulated and as the table gives it.
struct Point {
    slew: f64,
    load: f64,
    simulated: f64,
    table: f64,
}

impl Point {
    fn line(&self, name: &str) -> String {
        let error = self.table - self.simulated;
        format!(
            "{name:<22} slew {:7.4} ns  load {:8.3} fF  simulated {:8.2} ps  table {:8.2} ps  error {:+7.2} ps  bar {:5.2} ps{}",
            self.slew * 1e9,
            self.load * 1e15,
            self.simulated * 1e12,
            self.table * 1e12,
            error * 1e12,
            bar(self.simulated) * 1e12,
            if within(self.simulated, self.table) { "" } else { "  OVER" }
        )
    }
}

/// The cell as the characteriser's decks name it, with its netlist made absolute as the
/// characteriser does.
fn dut<'a>(cell: &'a CellDef, netlist: &'a Path) -> Dut<'a> {
    Dut {
        name: &cell.name,
        netlist,
        ports: &cell.ports,
        inputs: &cell.inputs,
        output: cell.output.as_ref().map(|(name, _, _)| name.as_str()),
    }
}

/// Reads a run's waveform with the characteriser's limits on its length and end.
fn read_wave(folder: &Path, run: &Run) -> Wave {
    let place = folder.join(&run.file).display().to_string();
    let text = pool::read(folder, &run.file).unwrap_or_else(|error| panic!("{error}"));
    let wave = Wave::parse(&text, &place).unwrap_or_else(|error| panic!("{error}"));
    assert!(wave.time().len() <= deck::MAX_STEPS, "{place}: {} time points, past the limit of {}", wave.time().len(), deck::MAX_STEPS);
    assert!(wave.end() >= run.end() * (1.0 - 1e-9), "{place}: the run stops at {:e} s, short of {:e} s", wave.end(), run.end());
    wave
}

/// Delay and transition of one slew's runs at every load, the worse case kept at each, as the
/// characteriser measures an arc.
fn measure_slew(folder: &Path, cell: &str, arc: &Arc, runs: &[Run], corner: &Corner, index: &Grid, loads: usize) -> [Vec<f64>; 2] {
    let mut worst: Option<[Table; 2]> = None;
    for case in runs.chunks(loads) {
        let mut found = (Vec::new(), Vec::new());
        for run in case {
            let wave = read_wave(folder, run);
            let (input, rises) = run.input.clone().expect("an arc's run has no input");
            let (input, output) = (format!("v({input})"), format!("v({})", arc.output));
            let probes = Probes { input: &input, output: &output, supply: "i(v_vdd)" };
            let place = format!("{cell} {} at {}, {}", arc.input, corner.name, folder.join(&run.file).display());
            let edge = measure::edge(&wave, &probes, rises, arc.output_rises, corner.vdd, run.load).unwrap_or_else(|error| panic!("{place}: {error}"));
            index.cover(edge.transition, &place).unwrap_or_else(|error| panic!("{error}"));
            found.0.push(edge.delay);
            found.1.push(edge.transition);
        }
        let tables = [Table(vec![found.0]), Table(vec![found.1])];
        worst = Some(match worst {
            None => tables,
            Some([delay, transition]) => [delay.worst(&tables[0]).unwrap(), transition.worst(&tables[1]).unwrap()],
        });
    }
    let [delay, transition] = worst.unwrap_or_else(|| panic!("{cell}: arc from {} has no case", arc.input));
    [delay.0.concat(), transition.0.concat()]
}

/// Delay and transition of a flip-flop's CLK to Q run at the `at`-th load of its job, as the
/// characteriser measures its arcs; the transition must lie within the library's index.
fn measure_clock_run(folder: &Path, at: usize, arc: &sequential::Arc, corner: &Corner, index: &Grid, load: f64) -> [f64; 2] {
    let file = format!("s0_l{at}.txt");
    let place = folder.join(&file).display().to_string();
    let text = pool::read(folder, &file).unwrap_or_else(|error| panic!("{error}"));
    let wave = Wave::parse(&text, &place).unwrap_or_else(|error| panic!("{error}"));
    let probes = Probes { input: "v(clk)", output: "v(q)", supply: "i(v_vdd)" };
    let edge = measure::edge(&wave, &probes, true, arc.q_rises(), corner.vdd, load).unwrap_or_else(|error| panic!("{place}: {error}"));
    index.cover(edge.transition, &place).unwrap_or_else(|error| panic!("{error}"));
    [edge.delay, edge.transition]
}

/// The corners and cells of the test.
const CORNERS: [&str; 2] = ["tt", "ss"];
const COMBINATIONAL: [&str; 2] = ["INV_S1", "NAND2_S1"];
const FLIP_FLOPS: [&str; 2] = ["DFFR_N1", "DFFR_S1"];
/// The flip-flops' loads, in F: the two lightest of the index and halfway between the first
/// three, where Q's edge is the fastest.
const FLIP_FLOP_LOADS: [f64; 4] = [1e-15, 2e-15, 3e-15, 5e-15];
/// The truncation-error tolerance of the flip-flops' reference runs. Against a deck with 2 ps
/// steps it read Q's transition at 1 fF within 0.5% at tt, where the characteriser's tolerance
/// reads it within 1.6%.
const REFERENCE_TRTOL: f64 = 0.1;

/// One corner as the test needs it: its Liberty, read whole, and its models.
struct Bench {
    corner: Corner,
    path: PathBuf,
    library: liberty::Group,
}

fn bench(name: &str) -> Bench {
    let corners = read_corners(&root().join("signoff/elstak.limits.toml")).unwrap_or_else(|error| panic!("{error}"));
    let corner = corners.into_iter().find(|corner| corner.name == name).unwrap_or_else(|| panic!("no corner {name}"));
    let path = root().join("build/lib").join(format!("{}.lib", corner.library_name()));
    let library = read_library(&path).unwrap_or_else(|error| panic!("{error}"));
    Bench { corner, path, library }
}

/// What a job's runs are for, to be measured once the pool is done.
enum Plan {
    Combinational { bench: usize, cell: String, arc: Arc, slew: f64, loads: Vec<f64>, folder: PathBuf, runs: Vec<Run> },
    FlipFlop { bench: usize, cell: String, arc: sequential::Arc, slew: f64, folder: PathBuf },
}

/// A point over the bar: its table's key, its token and its line.
type Miss = (String, String, String);

/// Compares one simulated point with both tables of its edge, printing it; a point over the
/// bar becomes a miss of its table.
fn compare(key: &str, edge: &Edge, slew: f64, load: f64, simulated: [f64; 2], worst: &mut (f64, String), misses: &mut Vec<Miss>) -> usize {
    for (kind, table, simulated) in [("delay", &edge.delay, simulated[0]), ("transition", &edge.transition, simulated[1])] {
        let table = table.at(slew, load).unwrap_or_else(|error| panic!("{key}: {error}"));
        let point = Point { slew, load, simulated, table };
        let line = point.line(&format!("{key}_{kind}"));
        println!("{line}");
        let share = (table - simulated).abs() / bar(simulated);
        if share > worst.0 {
            *worst = (share, line.clone());
        }
        if !within(simulated, table) {
            misses.push((format!("{MISSES}{key}_{kind}"), token(slew, load), line));
        }
    }
    2
}

/// Interpolating the tables of INV_S1 and NAND2_S1 between their index points, and the
/// flip-flops' CLK to Q tables at their lightest loads, as OpenSTA does, stays within 5% or
/// 2 ps of ngspice at tt and ss. The combinational runs use the characteriser's decks and
/// measurements; the flip-flops' use its decks at a tighter truncation-error tolerance, so that
/// the grid points themselves are checked too.
#[test]
fn tables_hold_between_their_points() {
    let benches: Vec<Bench> = CORNERS.iter().map(|name| bench(name)).collect();
    let kit = Kit::find(std::env::var("PDK_ROOT").ok().as_deref()).unwrap_or_else(|error| panic!("{error}"));
    let index = Grid::library();
    let (slews, loads) = (between(&index.slews), between(&index.loads));
    let base = root().join("build/char/tests/between");

    // refuse tables of another index than the characteriser's
    for bench in &benches {
        let [edge, _] = read_tables(&bench.library, &bench.path, "INV_S1", "Y", "A").unwrap_or_else(|error| panic!("{error}"));
        assert!(
            same_index(&edge.delay.grid, &index),
            "{}: its index {:?} ns by {:?} fF is not Grid::library(); run make char",
            bench.path.display(),
            edge.delay.grid.slews.iter().map(|s| s * 1e9).collect::<Vec<_>>(),
            edge.delay.grid.loads.iter().map(|l| l * 1e15).collect::<Vec<_>>()
        );
    }

    // settle the flip-flops' CLK to Q arcs, one snapshot each
    let extracted = root().join("build/extracted");
    let library = cells::library(&extracted).unwrap_or_else(|error| panic!("{error}"));
    let flip_flops = cells::flip_flops(&extracted).unwrap_or_else(|error| panic!("{error}"));
    let clock_arcs: Vec<sequential::Arc> = sequential::Arc::ALL.iter().copied().filter(|arc| matches!(arc, sequential::Arc::Clock { .. })).collect();
    let mut settles = Vec::new();
    for name in FLIP_FLOPS {
        let flop = flip_flops.iter().find(|flop| flop.name == name).unwrap_or_else(|| panic!("no flip-flop {name}"));
        let subckt = flipflop::read(&std::fs::canonicalize(&flop.netlist).unwrap(), name).unwrap_or_else(|error| panic!("{error}"));
        for (at, bench) in benches.iter().enumerate() {
            let deck = sequential::arc_settle_deck(&bench.corner.header(&kit), &subckt, bench.corner.vdd, &clock_arcs).unwrap_or_else(|error| panic!("{error}"));
            let job = Job { folder: base.join(format!("{name}_{}_settle", bench.corner.name)), deck, spiceinit: kit.spiceinit() };
            settles.push((at, name, subckt.clone(), job));
        }
    }
    let workers = pool::cores();
    println!("settling {} flip-flop states on {workers} workers", settles.len() * clock_arcs.len());
    pool::run(&settles.iter().map(|(_, _, _, job)| job.clone()).collect::<Vec<_>>(), workers, "ngspice").unwrap_or_else(|error| panic!("{error}"));

    // one job a slew of each arc
    let mut jobs = Vec::new();
    let mut plans = Vec::new();
    for (at, bench) in benches.iter().enumerate() {
        for name in COMBINATIONAL {
            let cell = library.iter().find(|cell| cell.name == name).unwrap_or_else(|| panic!("no cell {name}"));
            let netlist = std::fs::canonicalize(&cell.netlist).unwrap_or_else(|error| panic!("{}: {error}", cell.netlist.display()));
            let (output, _, function) = cell.output.as_ref().unwrap_or_else(|| panic!("{name} has no output"));
            for arc in arcs(output, function, &cell.inputs).unwrap_or_else(|error| panic!("{error}")) {
                for (slew_at, &slew) in slews.iter().enumerate() {
                    let grid = Grid { slews: vec![slew], loads: loads.clone() };
                    let (text, runs) = deck::arc_deck(&bench.corner, &kit, &dut(cell, &netlist), &arc, &grid);
                    let edge = if arc.output_rises { "rise" } else { "fall" };
                    let folder = base.join(format!("{name}_{}_{}_{edge}_s{slew_at:02}", bench.corner.name, arc.input));
                    jobs.push(Job { folder: folder.clone(), deck: text, spiceinit: kit.spiceinit() });
                    plans.push(Plan::Combinational { bench: at, cell: name.to_string(), arc: arc.clone(), slew, loads: loads.clone(), folder, runs });
                }
            }
        }
    }
    for (at, name, subckt, settle) in &settles {
        let bench = &benches[*at];
        let log = pool::read(&settle.folder, pool::LOG).unwrap_or_else(|error| panic!("{error}"));
        for arc in &clock_arcs {
            let levels = measure::printed(&log, &arc.key(), flipflop::nets(subckt).len()).unwrap_or_else(|error| panic!("{}: {error}", settle.folder.display()));
            for (slew_at, &slew) in index.slews.iter().enumerate() {
                let grid = Grid { slews: vec![slew], loads: FLIP_FLOP_LOADS.to_vec() };
                let text = sequential::arc_deck(&bench.corner.header(&kit), subckt, bench.corner.vdd, arc, &levels, &grid, REFERENCE_TRTOL).unwrap_or_else(|error| panic!("{error}"));
                let folder = base.join(format!("{name}_{}_{}_s{slew_at}", bench.corner.name, arc.key()));
                jobs.push(Job { folder: folder.clone(), deck: text, spiceinit: kit.spiceinit() });
                plans.push(Plan::FlipFlop { bench: *at, cell: name.to_string(), arc: *arc, slew, folder });
            }
        }
    }
    println!("running {} jobs on {workers} workers under {}", jobs.len(), base.display());
    let start = std::time::Instant::now();
    pool::run(&jobs, workers, "ngspice").unwrap_or_else(|error| panic!("{error}"));
    println!("ngspice done in {:.1} s", start.elapsed().as_secs_f64());

    // compare every point with both tables of its edge
    let mut misses: Vec<Miss> = Vec::new();
    let mut checked = 0;
    let mut worst = (0.0, String::new());
    for plan in &plans {
        match plan {
            Plan::Combinational { bench, cell, arc, slew, loads, folder, runs } => {
                let bench = &benches[*bench];
                let edges = read_tables(&bench.library, &bench.path, cell, &arc.output, &arc.input).unwrap_or_else(|error| panic!("{error}"));
                let edge = if arc.output_rises { "rise" } else { "fall" };
                let [delays, transitions] = measure_slew(folder, cell, arc, runs, &bench.corner, &index, loads.len());
                let key = format!("{cell}:{}:{}_{edge}", bench.corner.name, arc.input);
                for ((&load, &delay), &transition) in loads.iter().zip(&delays).zip(&transitions) {
                    checked += compare(&key, &edges[usize::from(!arc.output_rises)], *slew, load, [delay, transition], &mut worst, &mut misses);
                }
            }
            Plan::FlipFlop { bench, cell, arc, slew, folder } => {
                let bench = &benches[*bench];
                let edges = read_tables(&bench.library, &bench.path, cell, "Q", "CLK").unwrap_or_else(|error| panic!("{error}"));
                let edge = if arc.q_rises() { "rise" } else { "fall" };
                let key = format!("{cell}:{}:CLK_{edge}", bench.corner.name);
                for (at, &load) in FLIP_FLOP_LOADS.iter().enumerate() {
                    let simulated = measure_clock_run(folder, at, arc, &bench.corner, &index, load);
                    checked += compare(&key, &edges[usize::from(!arc.q_rises())], *slew, load, simulated, &mut worst, &mut misses);
                }
            }
        }
    }
    println!("{} of {checked} points over the bar; the worst at {:.2} of its bar:\n{}", misses.len(), worst.0, worst.1);
    println!("the test took {:.0} s", start.elapsed().as_secs_f64());

    // a table that misses stays in as a listed row of signoff/pending, which names each point
    let pending = std::fs::read_to_string(root().join("signoff/pending")).unwrap_or_else(|error| panic!("signoff/pending: {error}"));
    let unnamed = unnamed_points(&pending, &misses);
    assert!(unnamed.is_empty(), "{}", unnamed.join("\n"));
    let mut tables: Vec<(String, String)> = Vec::new();
    for (key, _, line) in &misses {
        match tables.iter_mut().find(|(known, _)| known == key) {
            Some((_, lines)) => *lines += &format!("\n{line}"),
            None => tables.push((key.clone(), line.clone())),
        }
    }
    settle_misses(MISSES, &tables);
}

/// Where signoff/pending lists the tables that miss between their points.
const MISSES: &str = "plan:char:between:";

/// How a row of signoff/pending names a point: its slew and load.
fn token(slew: f64, load: f64) -> String {
    format!("{:.4}ns/{:.3}fF", slew * 1e9, load * 1e15)
}

/// The misses, each its table's key, its point's token and its line, whose row in `pending`
/// does not name the point.
fn unnamed_points(pending: &str, misses: &[(String, String, String)]) -> Vec<String> {
    let reason = |key: &str| pending.lines().find(|line| line.split_whitespace().next() == Some(key)).unwrap_or("");
    misses.iter().filter(|(key, token, _)| !reason(key).split_whitespace().any(|word| word.trim_end_matches([',', '.', ';']) == token)).map(|(key, token, line)| format!("{line}: the row {key} does not name {token}")).collect()
}

#[test]
fn a_row_must_name_every_point_of_its_table_that_misses() {
    let pending = "plan:char:between:A_fall_delay  listed miss: 3.2000ns/4.500fF, 3.6000ns/4.500fF.\n";
    let miss = |key: &str, slew: f64, load: f64| (format!("plan:char:between:{key}"), token(slew, load), format!("{key} {slew} {load}"));
    assert!(unnamed_points(pending, &[miss("A_fall_delay", 3.2e-9, 4.5e-15), miss("A_fall_delay", 3.6e-9, 4.5e-15)]).is_empty());
    assert_eq!(unnamed_points(pending, &[miss("A_fall_delay", 2.8e-9, 4.5e-15)]).len(), 1);
    assert_eq!(unnamed_points(pending, &[miss("A_rise_delay", 3.2e-9, 4.5e-15)]).len(), 1);
}

#[test]
fn five_percent_holds_where_it_is_the_larger() {
    // 5% of 100 ps is 5 ps, more than 2 ps
    assert!(within(100e-12, 104.99e-12));
    assert!(within(100e-12, 95.01e-12));
    assert!(!within(100e-12, 105.01e-12));
    assert!(!within(100e-12, 94.99e-12));
}

#[test]
fn two_picoseconds_hold_where_they_are_the_larger() {
    // 5% of 20 ps is 1 ps, less than 2 ps
    assert!(within(20e-12, 21.99e-12));
    assert!(within(20e-12, 18.01e-12));
    assert!(!within(20e-12, 22.01e-12));
    assert!(!within(20e-12, 17.99e-12));
}

#[test]
fn a_negative_delay_takes_its_bar_from_its_size() {
    // INV_S1's fall delay is below zero at the slowest slews and lightest loads
    assert!(within(-100e-12, -104.99e-12));
    assert!(!within(-100e-12, -94.99e-12));
    assert!(!within(-1e-12, 1.01e-12));
}

/// A Liberty file of one inverter with 2 by 2 tables, in ns and pF.
const SMALL: &str = "library (small) {
  time_unit : \"1ns\";
  capacitive_load_unit (1, pf);
  leakage_power_unit : \"1pW\";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 (\"0.1, 1\");
    index_2 (\"0.001, 0.1\");
  }
  cell (INV_S1) {
    pin (Y) {
      timing () {
        related_pin : \"A\";
        cell_rise (delay_2x2) { values (\"0.1, 0.5\", \"0.3, 0.7\"); }
        rise_transition (delay_2x2) { values (\"0.05, 0.9\", \"0.2, 1\"); }
        cell_fall (delay_2x2) { values (\"0.08, 0.4\", \"0.2, 0.6\"); }
        fall_transition (delay_2x2) { values (\"0.04, 0.7\", \"0.15, 0.8\"); }
      }
    }
  }
}
";

fn scratch(name: &str, text: Option<&str>) -> PathBuf {
    let path = std::env::temp_dir().join(format!("elstak-between-{}-{name}.lib", std::process::id()));
    let _ = std::fs::remove_file(&path);
    if let Some(text) = text {
        std::fs::write(&path, text).unwrap();
    }
    path
}

/// INV_S1's tables from A to Y in the file at `path`.
fn tables_of(path: &Path) -> Result<[Edge; 2], String> {
    read_library(path).and_then(|library| read_tables(&library, path, "INV_S1", "Y", "A"))
}

#[test]
fn reads_both_edges_and_interpolates_in_ns_and_pf() {
    let path = scratch("small", Some(SMALL));
    let [rise, fall] = tables_of(&path).unwrap();
    assert!(same_index(&rise.delay.grid, &Grid { slews: vec![0.1e-9, 1e-9], loads: vec![1e-15, 100e-15] }));
    assert!(!same_index(&rise.delay.grid, &Grid { slews: vec![0.1e-9, 1e-9], loads: vec![1e-15, 101e-15] }));
    // the middle of both axes is the mean of the four corners
    assert!((rise.delay.at(0.55e-9, 50.5e-15).unwrap() - 0.4e-9).abs() < 1e-18);
    assert!((fall.transition.at(1e-9, 1e-15).unwrap() - 0.15e-9).abs() < 1e-18);
    assert!(fall.delay.at(2e-9, 1e-15).is_err());
    std::fs::remove_file(&path).unwrap();
}

#[test]
fn a_missing_liberty_file_fails_with_its_name() {
    let path = scratch("missing", None);
    let error = tables_of(&path).err().expect("a missing file was read");
    assert!(error.contains(&path.display().to_string()) && error.contains("make char"), "{error}");
}

#[test]
fn a_garbled_liberty_file_fails_with_its_name() {
    let cut = &SMALL[..SMALL.find("cell_fall").unwrap()];
    let short = SMALL.replace("\"0.04, 0.7\", \"0.15, 0.8\"", "\"0.04, 0.7\", \"0.15\"");
    let word = SMALL.replace("0.15, 0.8", "0.15, x");
    for (name, text, expected) in [("cut", cut, "no closing brace"), ("short", short.as_str(), "3 values"), ("word", word.as_str(), "not a number")] {
        let path = scratch(name, Some(text));
        let error = tables_of(&path).err().unwrap_or_else(|| panic!("the {name} file was read"));
        assert!(error.contains(&path.display().to_string()) && error.contains(expected), "{name}: {error}");
        std::fs::remove_file(&path).unwrap();
    }
    let path = scratch("other", Some(&SMALL.replace("related_pin : \"A\"", "related_pin : \"B\"")));
    assert!(tables_of(&path).err().unwrap().contains("no timing from A"));
    std::fs::remove_file(&path).unwrap();
}
