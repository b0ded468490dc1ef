// INV_S1's typical tables between their index points
//
// The runs need the netlists of `make extract`, build/lib of `make char` and the kit under
// PDK_ROOT; a missing one fails the test.

mod common;

use std::path::{Path, PathBuf};

use common::{root, settle_misses};

use elstak_char::cells::{self, CellDef};
use elstak_char::corner::{read_corners, Corner, Kit};
use elstak_char::deck::{self, Dut, Run};
use elstak_char::figures::{lib_table, LibTable};
use elstak_char::liberty;
use elstak_char::logic::{arcs, Arc};
use elstak_char::measure::{self, Grid, Probes, Table};
use elstak_char::pool::{self, Job};
use elstak_char::wave::Wave;

const CELL: &str = "INV_S1";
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

/// The tables of `cell` from `related` to `pin` in a Liberty file: the rising edge, then the
/// falling one.
fn read_tables(path: &Path, cell: &str, pin: &str, related: &str) -> Result<[Edge; 2], String> {
    let place = path.display();
    let text = std::fs::read_to_string(path).map_err(|error| format!("{place}: {error}; run make char first"))?;
    let library = liberty::read(&text).map_err(|error| format!("{place}: {error}"))?;
    let group = library.named("cell", cell).ok_or_else(|| format!("{place}: no cell {cell}"))?;
    let output = group.named("pin", pin).ok_or_else(|| format!("{place}: {cell} has no pin {pin}"))?;
    let timing = output
        .all("timing")
        .find(|timing| timing.get("related_pin") == Some(related))
        .ok_or_else(|| format!("{place}: {cell} {pin} has no timing from {related}"))?;
    let table = |kind: &str| lib_table(&library, timing, kind, false).map_err(|error| format!("{place}: {cell} {pin}: {error}"));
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
fn measure_slew(folder: &Path, arc: &Arc, runs: &[Run], corner: &Corner, index: &Grid, loads: usize) -> [Vec<f64>; 2] {
    let mut worst: Option<[Table; 2]> = None;
    for case in runs.chunks(loads) {
        let mut found = (Vec::new(), Vec::new());
        for run in case {
            let wave = read_wave(folder, run);
            let (input, rises) = run.input.clone().expect("an arc's run has no input");
            let (input, output) = (format!("v({input})"), format!("v({})", arc.output));
            let probes = Probes { input: &input, output: &output, supply: "i(v_vdd)" };
            let place = format!("{CELL} {} at {}, {}", arc.input, corner.name, folder.join(&run.file).display());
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
    let [delay, transition] = worst.unwrap_or_else(|| panic!("{CELL}: arc from {} has no case", arc.input));
    [delay.0.concat(), transition.0.concat()]
}

/// Interpolating the typical tables of INV_S1 between their index points, as OpenSTA does,
/// stays within 5% or 2 ps of ngspice, which runs each point with the characteriser's decks
/// and measurements.
#[test]
fn inv_tables_hold_between_their_points() {
    let corners = read_corners(&root().join("signoff/elstak.limits.toml")).unwrap_or_else(|error| panic!("{error}"));
    let corner = corners.into_iter().find(|corner| corner.name == "tt").expect("no corner tt");
    let path = root().join("build/lib").join(format!("{}.lib", corner.library_name()));
    let edges = read_tables(&path, CELL, "Y", "A").unwrap_or_else(|error| panic!("{error}"));
    let index = edges[0].delay.grid.clone();
    let slews = between(&index.slews);
    let loads = between(&index.loads);
    println!("{}: index of {} slews and {} loads", path.display(), index.slews.len(), index.loads.len());
    println!("checking {} slews by {} loads between them", slews.len(), loads.len());

    // simulate one job a slew, so that the workers share an arc
    let kit = Kit::find(std::env::var("PDK_ROOT").ok().as_deref()).unwrap_or_else(|error| panic!("{error}"));
    let library = cells::library(&root().join("build/extracted")).unwrap_or_else(|error| panic!("{error}"));
    let cell = library.iter().find(|cell| cell.name == CELL).unwrap_or_else(|| panic!("no cell {CELL}"));
    let netlist = std::fs::canonicalize(&cell.netlist).unwrap_or_else(|error| panic!("{}: {error}", cell.netlist.display()));
    let dut = dut(cell, &netlist);
    let (output, _, function) = cell.output.as_ref().unwrap_or_else(|| panic!("{CELL} has no output"));
    let found = arcs(output, function, &cell.inputs).unwrap_or_else(|error| panic!("{error}"));
    assert_eq!(found.len(), 2, "{CELL} should have one rising and one falling arc");
    let base = root().join("build/char/tests/between");
    let mut jobs = Vec::new();
    let mut plan = Vec::new();
    for (arc_at, arc) in found.iter().enumerate() {
        for (slew_at, &slew) in slews.iter().enumerate() {
            let grid = Grid { slews: vec![slew], loads: loads.clone() };
            let (text, runs) = deck::arc_deck(&corner, &kit, &dut, arc, &grid);
            let edge = if arc.output_rises { "rise" } else { "fall" };
            let folder = base.join(format!("{}_{edge}_s{slew_at:02}", arc.input));
            jobs.push(Job { folder: folder.clone(), deck: text, spiceinit: kit.spiceinit() });
            plan.push((arc_at, slew_at, folder, runs));
        }
    }
    let workers = pool::cores();
    let runs: usize = plan.iter().map(|(_, _, _, runs)| runs.len()).sum();
    println!("running {runs} ngspice runs in {} jobs on {workers} workers under {}", jobs.len(), base.display());
    let start = std::time::Instant::now();
    pool::run(&jobs, workers, "ngspice").unwrap_or_else(|error| panic!("{error}"));
    println!("ngspice done in {:.1} s", start.elapsed().as_secs_f64());

    // compare every point with both tables of its edge
    let mut over = Vec::new();
    let mut misses: Vec<(String, String, String)> = Vec::new();
    let mut checked = 0;
    let mut worst = (0.0, String::new());
    for (arc_at, slew_at, folder, runs) in &plan {
        let arc = &found[*arc_at];
        let edge = if arc.output_rises { "rise" } else { "fall" };
        let tables = &edges[usize::from(!arc.output_rises)];
        let [delays, transitions] = measure_slew(folder, arc, runs, &corner, &index, loads.len());
        for (kind, table, values) in [("delay", &tables.delay, &delays), ("transition", &tables.transition, &transitions)] {
            for (&load, &simulated) in loads.iter().zip(values) {
                let slew = slews[*slew_at];
                let table = table.at(slew, load).unwrap_or_else(|error| panic!("{error}"));
                let point = Point { slew, load, simulated, table };
                let line = point.line(&format!("{} {edge} {kind}", arc.input));
                println!("{line}");
                checked += 1;
                let share = (table - simulated).abs() / bar(simulated);
                if share > worst.0 {
                    worst = (share, line.clone());
                }
                if !within(simulated, table) {
                    misses.push((format!("{MISSES}{}_{edge}_{kind}", arc.input), token(slew, load), line));
                }
            }
        }
    }
    println!("{} of {checked} points over the bar; the worst at {:.2} of its bar:\n{}", misses.len(), worst.0, worst.1);

    // refuse tables of another index than the characteriser's
    if !same_index(&index, &Grid::library()) {
        over.push(format!(
            "{}: its index {:?} ns by {:?} fF is not Grid::library(); run make char",
            path.display(),
            index.slews.iter().map(|s| s * 1e9).collect::<Vec<_>>(),
            index.loads.iter().map(|l| l * 1e15).collect::<Vec<_>>()
        ));
    }
    assert!(over.is_empty(), "{}", over.join("\n"));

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

#[test]
fn reads_both_edges_and_interpolates_in_ns_and_pf() {
    let path = scratch("small", Some(SMALL));
    let [rise, fall] = read_tables(&path, "INV_S1", "Y", "A").unwrap();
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
    let error = read_tables(&path, "INV_S1", "Y", "A").err().expect("a missing file was read");
    assert!(error.contains(&path.display().to_string()) && error.contains("make char"), "{error}");
}

#[test]
fn a_garbled_liberty_file_fails_with_its_name() {
    let cut = &SMALL[..SMALL.find("cell_fall").unwrap()];
    let short = SMALL.replace("\"0.04, 0.7\", \"0.15, 0.8\"", "\"0.04, 0.7\", \"0.15\"");
    let word = SMALL.replace("0.15, 0.8", "0.15, x");
    for (name, text, expected) in [("cut", cut, "no closing brace"), ("short", short.as_str(), "3 values"), ("word", word.as_str(), "not a number")] {
        let path = scratch(name, Some(text));
        let error = read_tables(&path, "INV_S1", "Y", "A").err().unwrap_or_else(|| panic!("the {name} file was read"));
        assert!(error.contains(&path.display().to_string()) && error.contains(expected), "{name}: {error}");
        std::fs::remove_file(&path).unwrap();
    }
    let path = scratch("other", Some(&SMALL.replace("related_pin : \"A\"", "related_pin : \"B\"")));
    assert!(read_tables(&path, "INV_S1", "Y", "A").err().unwrap().contains("no timing from A"));
    std::fs::remove_file(&path).unwrap();
}
