// Constraints of DFFR_S1 from runs that start at time 0

mod common;

use std::path::{Path, PathBuf};
use std::time::Instant;

use common::{root, settle_misses};

use elstak_char::cells;
use elstak_char::corner::{read_corners, Corner, Kit};
use elstak_char::flipflop::{self, Subckt};
use elstak_char::liberty::{self, Group, Kind, LibCell, Library};
use elstak_char::measure::{Grid, Table};
use elstak_char::pool::{self, Job};
use elstak_char::pulse::Widths;
use elstak_char::history;
use elstak_char::sequential::{self, Check, PinFigures, Point, Ran, Runs, Tables, CONSTRAINTS};
use elstak_char::wave::Wave;
use elstak_layout::Error;

const CELL: &str = "DFFR_S1";
/// How far a long bisection may land from the Liberty's value, in s.
const TOLERANCE: f64 = 1e-12;
/// A share that keeps a difference of exactly TOLERANCE on the agreeing side of floating point.
const SAME: f64 = 1e-9;
/// The cores of CI: one bisection on each at a time.
const WORKERS: usize = 2;

fn runs_folder() -> PathBuf {
    root().join("build/char/tests/short_long")
}

fn typical() -> Corner {
    let corners = read_corners(&root().join("signoff/elstak.limits.toml")).unwrap();
    corners.into_iter().find(|corner| corner.name == "tt").expect("no corner tt")
}

/// Whether a long bisection agrees with the short one.
fn agrees(short: f64, long: f64) -> bool {
    (long - short).abs() <= TOLERANCE * (1.0 + SAME)
}

/// The Liberty file of `corner`, read whole: a missing or garbled file, one of another corner
/// or one not in ns and pF is an error.
fn read_library(path: &Path, corner: &Corner) -> Result<Group, Error> {
    let library = common::read_library(path).map_err(Error::new)?;
    let name = corner.library_name();
    if library.args.first() != Some(&name) {
        return Err(Error::new(format!("{}: the library is {}, not {name}", path.display(), library.args.join(","))));
    }
    Ok(library)
}

/// Where the table of a check and sense stands: its pin, timing type and kind.
fn table_place(check: Check, rises: bool) -> (&'static str, String, &'static str) {
    let pin = match check {
        Check::Setup | Check::Hold => "D",
        Check::Recovery | Check::Removal => "RN",
    };
    (pin, format!("{}_rising", check.words()), if rises { "rise_constraint" } else { "fall_constraint" })
}

/// A point's constraint in the cell's table, in s: the value of the short runs. The table's
/// indices must be `slews`, the characteriser's constraint slews, and the point's slews two of
/// them.
fn short_value(library: &Group, cell: &str, point: &Point, slews: &[f64]) -> Result<f64, Error> {
    let (pin, timing_type, kind) = table_place(point.check, point.rises);
    let group = library.named("cell", cell).ok_or_else(|| Error::new(format!("the Liberty has no cell {cell}")))?;
    let pin_group = group.named("pin", pin).ok_or_else(|| Error::new(format!("{cell}: no pin {pin}")))?;
    let timings: Vec<&Group> =
        pin_group.all("timing").filter(|timing| timing.get("timing_type") == Some(timing_type.as_str()) && timing.get("related_pin") == Some("CLK")).collect();
    let [timing] = timings.as_slice() else {
        return Err(Error::new(format!("{cell} {pin}: {} {timing_type} timing groups related to CLK, not one", timings.len())));
    };
    let tables: Vec<&Group> = timing.all(kind).collect();
    let [table] = tables.as_slice() else {
        return Err(Error::new(format!("{cell} {pin} {timing_type}: {} {kind} tables, not one", tables.len())));
    };
    let place = format!("{cell} {pin} {timing_type} {kind}");
    let fail = |what: String| Error::new(format!("{place}: {what}"));
    let listed: Vec<f64> = slews.iter().map(|slew| slew * 1e9).collect();
    for index in ["index_1", "index_2"] {
        let found = table.numbers(index).map_err(|error| fail(error.to_string()))?;
        let same = found.len() == listed.len() && found.iter().zip(&listed).all(|(a, b)| (a - b).abs() <= 1e-6 * b.abs());
        if !same {
            return Err(fail(format!("{index} is {found:?} ns, not the characteriser's constraint slews {listed:?} ns")));
        }
    }
    let at = |slew: f64| slews.iter().position(|&known| known == slew).ok_or_else(|| fail(format!("{:.3} ns is no constraint slew", slew * 1e9)));
    let (row, column) = (at(point.data_slew)?, at(point.clock_slew)?);
    let values = table.numbers("values").map_err(|error| fail(error.to_string()))?;
    if values.len() != slews.len() * slews.len() {
        return Err(fail(format!("{} values for {} by {} slews", values.len(), slews.len(), slews.len())));
    }
    Ok(values[row * slews.len() + column] * 1e-9)
}

/// A point as the log names it.
fn title(point: &Point) -> String {
    format!("{} {}", point.check.words(), if point.rises { "rise" } else { "fall" })
}

/// The run folder of a slew pair, as the characteriser names its own.
fn pair_folder(data_slew: f64, clock_slew: f64) -> PathBuf {
    runs_folder().join(format!("d{:.0}_c{:.0}", data_slew * 1e12, clock_slew * 1e12))
}

/// What every run shares: the corner's models and supply, and the cell.
struct Bench {
    header: String,
    spiceinit: String,
    vdd: f64,
    subckt: Subckt,
}

/// One long bisection: its point, the Liberty's value there and, for a hold, the setup value
/// that places its arriving edge.
struct Item {
    point: Point,
    short: f64,
    setup: f64,
}

/// What a long bisection gave: its value, its runs, how fast CLK to Q climbs there, the
/// seconds that ngspice took to load the deck and the seconds in all.
struct Found {
    long: f64,
    runs: usize,
    climb: Result<f64, String>,
    load: f64,
    seconds: f64,
}

/// How fast CLK to Q climbs near `at` as the offset shrinks, in ps per ps: from the two runs
/// nearest `at` that both saw Q cross. A steep climb leaves a missed run with no crossing, and
/// fewer than two such runs cannot decide.
fn climb(trials: &[Ran], at: f64) -> Result<f64, String> {
    let mut crossed: Vec<(f64, f64)> = trials.iter().filter_map(|ran| ran.clock_to_q.map(|delay| (ran.offset, delay))).collect();
    crossed.sort_by(|a, b| (a.0 - at).abs().total_cmp(&(b.0 - at).abs()).then(a.0.total_cmp(&b.0)));
    crossed.dedup_by(|a, b| a.0 == b.0);
    match crossed.as_slice() {
        [(first, first_delay), (second, second_delay), ..] => Ok((second_delay - first_delay) / (first - second)),
        _ => Err(format!("{} runs with a crossing, too few for a slope", crossed.len())),
    }
}

/// The ample-margin CLK to Q of one family of points at a slew pair, from its settle run, as
/// the characteriser takes it.
fn ample(bench: &Bench, data_slew: f64, clock_slew: f64, family: usize) -> Result<f64, Error> {
    let (point, shift) = &sequential::families(data_slew, clock_slew)[family];
    let deck = sequential::settle_deck(&bench.header, &bench.subckt, bench.vdd, &[(point.clone(), *shift)])?;
    let job = Job { folder: pair_folder(data_slew, clock_slew).join(format!("settle{family}")), deck, spiceinit: bench.spiceinit.clone() };
    pool::run_one(&job, "ngspice")?;
    let file = sequential::ample_file(0);
    let place = job.folder.join(&file).display().to_string();
    let wave = Wave::parse(&pool::read(&job.folder, &file)?, &place)?;
    sequential::ample_clock_to_q(&wave, point, bench.vdd).map_err(|error| Error::new(format!("{place}: {error}")))
}

/// Bisects an item's constraint with the characteriser's bracket, runs and judge, in one
/// ngspice whose every run simulates the whole history from time 0.
fn bisect_long(bench: &Bench, item: &Item, ample: f64) -> Result<Found, Error> {
    let started = Instant::now();
    let point = &item.point;
    let folder = pair_folder(point.data_slew, point.clock_slew).join(title(point).replace(' ', "_"));
    let deck_title = format!("elstak char test: {CELL} {} from time 0", point.check.words());
    let process = history::session(&folder, &deck_title, &bench.header, &bench.spiceinit, "ngspice", &bench.subckt, bench.vdd, None)?;
    let load = started.elapsed().as_secs_f64();
    let mut runs = Runs { process, point: point.clone(), shift: 0.0, setup: item.setup, ample, vdd: bench.vdd, folder, trials: Vec::new() };
    // start near the short value: a wrong start only widens the bracket until both ends hold
    let long = sequential::bisect_check(&mut runs, point, item.setup, Some(item.short))?;
    let climb = match point.check {
        Check::Removal => Err("removal reads no CLK to Q".to_string()),
        _ => climb(&runs.trials, long),
    };
    Ok(Found { long, runs: runs.trials.len(), climb, load, seconds: started.elapsed().as_secs_f64() })
}

/// One point's line of the log.
fn line(item: &Item, found: &Found) -> String {
    let point = &item.point;
    format!(
        "{:<13} data slew {:>4.2} ns, clock slew {:>4.2} ns: short {:>9.3} ps, long {:>9.3} ps, difference {:>+7.3} ps, CLK to Q climbs {}, {:>2} runs in {:>5.1} s",
        title(point),
        point.data_slew * 1e9,
        point.clock_slew * 1e9,
        item.short * 1e12,
        found.long * 1e12,
        (found.long - item.short) * 1e12,
        found.climb.as_ref().map_or_else(|why| format!("(no slope: {why})"), |slope| format!("{slope:.2} ps/ps")),
        found.runs,
        found.seconds
    )
}

/// The characteriser bisects every constraint with short runs, each started with .ic from a
/// snapshot that a settling run took after a clock cycle. The floating middles of the stacks
/// are still past the rails 10 to 20 ns after a cycle, and a snapshot that misses them leaves
/// the constraints optimistic while CLK to Q at ample margin hardly moves; so the corner points
/// of each table are bisected again here with runs of the whole history from time 0, the
/// runs, bracket and judge being the characteriser's own.
#[test]
fn long_runs_from_time_zero_give_the_constraints_of_the_liberty() {
    let started = Instant::now();
    let corner = typical();
    let kit = Kit::find(std::env::var("PDK_ROOT").ok().as_deref()).unwrap();
    let path = root().join("build/lib").join(format!("{}.lib", corner.library_name()));
    let library = read_library(&path, &corner).unwrap_or_else(|error| panic!("{error}: run make char first"));
    let flip_flops = cells::flip_flops(&root().join("build/extracted")).unwrap_or_else(|error| panic!("{error}: run make extract first"));
    let flop = flip_flops.iter().find(|flop| flop.name == CELL).unwrap_or_else(|| panic!("no flip-flop {CELL}"));
    let subckt = flipflop::read(&flop.netlist, CELL).unwrap();
    let bench = Bench { header: corner.header(&kit), spiceinit: kit.spiceinit(), vdd: corner.vdd, subckt };

    // take the corner points, the slowest pairs first so that the workers end together
    let slews = sequential::constraint_slews(&Grid::library());
    let (first, last) = (slews[0], slews[slews.len() - 1]);
    let pairs = [(last, last), (last, first), (first, last), (first, first)];
    let mut items = Vec::new();
    for &(data_slew, clock_slew) in &pairs {
        for &(check, rises) in &CONSTRAINTS {
            let point = Point { check, rises, data_slew, clock_slew };
            let value = |point: &Point| short_value(&library, CELL, point, &slews).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
            // a hold's arriving edge has the other sense, at its setup value
            let setup = match check {
                Check::Hold => value(&Point { check: Check::Setup, rises: !rises, ..point.clone() }),
                _ => 0.0,
            };
            items.push(Item { short: value(&point), point, setup });
        }
    }
    println!("{CELL} at {}: {} points of {}, over {WORKERS} workers", corner.name, items.len(), path.display());

    // settle every family of every pair
    let families: Vec<(f64, f64, usize)> = pairs
        .iter()
        .flat_map(|&(data_slew, clock_slew)| (0..sequential::families(data_slew, clock_slew).len()).map(move |family| (data_slew, clock_slew, family)))
        .collect();
    let amples = pool::map(&families, WORKERS, |&(data_slew, clock_slew, family)| {
        let place = format!("data slew {:.2} ns, clock slew {:.2} ns, family {family}", data_slew * 1e9, clock_slew * 1e9);
        let found = ample(&bench, data_slew, clock_slew, family).map_err(|error| Error::new(format!("{place}: {error}")))?;
        println!("settled {place}: ample CLK to Q {:.1} ps", found * 1e12);
        Ok(found)
    })
    .unwrap_or_else(|error| panic!("{error}"));
    println!("settled in {:.0} s", started.elapsed().as_secs_f64());

    // bisect every point from time 0; a bisection that cannot end is a miss of its point
    let found = pool::map(&items, WORKERS, |item| {
        let point = &item.point;
        let place = format!("{} at data slew {:.2} ns, clock slew {:.2} ns", title(point), point.data_slew * 1e9, point.clock_slew * 1e9);
        let key = (point.data_slew, point.clock_slew, sequential::family_of(point));
        let at = families.iter().position(|family| *family == key).ok_or_else(|| Error::new(format!("{place}: no settle run")))?;
        let found = bisect_long(&bench, item, amples[at]).map_err(|error| format!("{place}: {error}"));
        match &found {
            Ok(found) => println!("{}", line(item, found)),
            Err(error) => println!("{error}"),
        }
        Ok(found)
    })
    .unwrap_or_else(|error| panic!("{error}"));

    // report the points in order, and the time
    println!("\n{CELL} constraints, short runs from the Liberty against long runs from time 0:");
    let mut misses = Vec::new();
    for (item, found) in items.iter().zip(&found) {
        match found {
            Ok(found) => {
                let agree = agrees(item.short, found.long);
                println!("  {}  {}", line(item, found), if agree { "agrees" } else { "DIFFERS" });
                if !agree {
                    misses.push((miss_key(&item.point), line(item, found)));
                }
            }
            Err(error) => {
                println!("  {error}  NO VALUE");
                misses.push((miss_key(&item.point), error.clone()));
            }
        }
    }
    let ended: Vec<&Found> = found.iter().filter_map(|found| found.as_ref().ok()).collect();
    let runs: usize = ended.iter().map(|found| found.runs).sum();
    let loading: f64 = ended.iter().map(|found| found.load).sum();
    let running: f64 = ended.iter().map(|found| found.seconds - found.load).sum::<f64>();
    println!(
        "{runs} long runs, {:.1} a bisection, {:.2} s a run; {:.1} s to load each deck; {:.0} s in all",
        runs as f64 / ended.len().max(1) as f64,
        running / runs.max(1) as f64,
        loading / ended.len().max(1) as f64,
        started.elapsed().as_secs_f64()
    );

    // a point that differs, or whose long bisection cannot end, stays in as a listed row of signoff/pending
    println!("{} of {} points differ by more than {} ps or have no long value", misses.len(), items.len(), TOLERANCE * 1e12);
    settle_misses(MISSES, &misses);
}

/// Where signoff/pending lists the points that differ.
const MISSES: &str = "plan:char:short_long:";

/// A point's row in signoff/pending.
fn miss_key(point: &Point) -> String {
    format!("{MISSES}{}_{}:d{:.0}_c{:.0}", point.check.words(), if point.rises { "rise" } else { "fall" }, point.data_slew * 1e12, point.clock_slew * 1e12)
}

/// The value of the fixture's constraint table `table` in `row` and `column`, in s.
fn fixture_value(table: usize, row: usize, column: usize) -> f64 {
    (table as f64 + row as f64 / 10.0 + column as f64 / 100.0) * 1e-9
}

/// A Liberty file of `corner` with the cell, written by the characteriser's writer, whose
/// constraint tables hold the values of `fixture_value`.
fn fixture(corner: &Corner) -> (String, Vec<f64>) {
    let grid = Grid::library();
    let slews = sequential::constraint_slews(&grid);
    let square = |value: f64| Table(vec![vec![value; grid.loads.len()]; grid.slews.len()]);
    let arcs = || [square(1e-9), square(1e-9), square(1e-12)];
    let count = slews.len();
    let constraints = (0..CONSTRAINTS.len())
        .map(|table| Table((0..count).map(|row| (0..count).map(|column| fixture_value(table, row, column)).collect()).collect()))
        .collect();
    let pins = ["CLK", "D", "RN"]
        .iter()
        .map(|name| PinFigures { name: name.to_string(), rise_capacitance: 1e-14, fall_capacitance: 1e-14, rise_energy: 1e-13, fall_energy: 1e-13 })
        .collect();
    let widths = Widths { clock_high: vec![1e-9; count], clock_low: vec![1e-9; count], clear_low: vec![1e-9; count] };
    let tables = Tables { clock_rise: arcs(), clock_fall: arcs(), clear: arcs(), constraints, pins, leakage: Vec::new(), widths };
    let cell =
        LibCell { name: CELL.to_string(), kind: Kind::Logic, area_um2: 1.0, leakage: Vec::new(), inputs: Vec::new(), output: None, flip_flop: Some(tables) };
    let text = liberty::write(&Library { corner: corner.clone(), grid, constraint_slews: slews.clone(), cells: vec![cell] });
    (text, slews)
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("elstak-short-long-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

#[test]
fn the_climb_comes_from_the_two_crossed_runs_nearest_the_value_in_either_order() {
    let ran = |offset: f64, delay: Option<f64>| Ran { offset, clock_to_q: delay, met: delay.is_some_and(|delay| delay <= 1.10e-9) };
    // 4 ps of CLK to Q per ps near 600 ps, 0.5 ps per ps far above it; a miss without a crossing is passed over
    let mut trials = vec![ran(700e-12, Some(1.00e-9)), ran(601e-12, Some(1.08e-9)), ran(600e-12, Some(1.084e-9)), ran(599e-12, None), ran(650e-12, Some(1.03e-9))];
    let slope = climb(&trials, 600e-12).unwrap();
    assert!((slope - 4.0).abs() < 1e-6, "{slope}");
    trials.reverse();
    assert!((climb(&trials, 600e-12).unwrap() - 4.0).abs() < 1e-6);
    // a run repeated at one offset is one point, and one crossed run cannot decide
    let error = climb(&[ran(600e-12, Some(1.084e-9)), ran(600e-12, Some(1.084e-9)), ran(599e-12, None)], 600e-12).unwrap_err();
    assert!(error.contains("1 runs with a crossing"), "{error}");
    assert!(climb(&[], 600e-12).is_err());
}

#[test]
fn a_point_names_its_row_by_check_sense_and_slews() {
    let point = Point { check: Check::Hold, rises: true, data_slew: 0.02e-9, clock_slew: 4e-9 };
    assert_eq!(miss_key(&point), "plan:char:short_long:hold_rise:d20_c4000");
}

#[test]
fn a_difference_of_exactly_one_ps_agrees_and_one_just_past_it_does_not() {
    for short in [0.644661e-9, -0.65013e-9, 5.4669e-9, 0.00856934e-9] {
        for (a, b) in [(short, short + TOLERANCE), (short + TOLERANCE, short)] {
            assert!(agrees(a, b), "{a:e} and {b:e}");
        }
        for (a, b) in [(short, short + 1.001 * TOLERANCE), (short + 1.001 * TOLERANCE, short)] {
            assert!(!agrees(a, b), "{a:e} and {b:e}");
        }
    }
    // 1 ps apart as the Liberty writes them, to six digits
    assert!(agrees(1.20077e-9, 1.20177e-9) && agrees(1.20177e-9, 1.20077e-9));
    assert!(!agrees(1.20077e-9, 1.20178e-9) && !agrees(1.20178e-9, 1.20077e-9));
}

#[test]
fn each_check_reads_its_own_table_as_the_writer_lays_it_out() {
    let corner = typical();
    let (text, slews) = fixture(&corner);
    let path = scratch("written.lib");
    std::fs::write(&path, text).unwrap();
    let library = read_library(&path, &corner).unwrap();
    for (table, &(check, rises)) in CONSTRAINTS.iter().enumerate() {
        for (row, &data_slew) in slews.iter().enumerate() {
            for (column, &clock_slew) in slews.iter().enumerate() {
                let point = Point { check, rises, data_slew, clock_slew };
                let found = short_value(&library, CELL, &point, &slews).unwrap();
                let wanted = fixture_value(table, row, column);
                assert!((found - wanted).abs() < 1e-15, "{} row {row} column {column}: {found:e} s, not {wanted:e} s", title(&point));
            }
        }
    }
}

#[test]
fn a_missing_or_garbled_liberty_or_a_missing_table_fails_with_a_clear_message() {
    let corner = typical();
    let (text, slews) = fixture(&corner);
    let read = |name: &str, text: &str| {
        let path = scratch(name);
        std::fs::write(&path, text).unwrap();
        read_library(&path, &corner)
    };

    // refuse a missing, cut or foreign file
    let error = read_library(&scratch("missing.lib"), &corner).unwrap_err().to_string();
    assert!(error.contains("missing.lib") && error.contains("No such file"), "{error}");
    let error = read("cut.lib", &text[..text.len() / 2]).unwrap_err().to_string();
    assert!(error.contains("cut.lib: line "), "{error}");
    let error = read("other.lib", &text.replace(&corner.library_name(), "elstak_other")).unwrap_err().to_string();
    assert!(error.contains("the library is elstak_other"), "{error}");

    // refuse every missing or broken table
    let point = |check, rises| Point { check, rises, data_slew: slews[0], clock_slew: slews[slews.len() - 1] };
    let listed = slews.iter().map(|slew| liberty::number(slew * 1e9)).collect::<Vec<_>>().join(", ");
    let other = slews.iter().map(|slew| liberty::number(slew * 2e9)).collect::<Vec<_>>().join(", ");
    let broken = [
        (text.replace(&format!("cell ({CELL})"), "cell (OTHER)"), point(Check::Setup, true), "the Liberty has no cell DFFR_S1"),
        (text.replace("pin (RN)", "pin (R)"), point(Check::Removal, true), "DFFR_S1: no pin RN"),
        (text.replace("timing_type : hold_rising;", "timing_type : hold_falling;"), point(Check::Hold, false), "0 hold_rising timing groups"),
        (text.replacen("fall_constraint (constraint_3x3", "fall_limit (constraint_3x3", 1), point(Check::Setup, false), "setup_rising: 0 fall_constraint tables"),
        (text.replace(&format!("index_2 (\"{listed}\")"), &format!("index_2 (\"{other}\")")), point(Check::Recovery, true), "index_2 is"),
        (text.replacen("\"0, 0.01, 0.02\"", "\"0, 0.0x1, 0.02\"", 1), point(Check::Setup, true), "'0.0x1' is not a number"),
        (text.replacen("\"0, 0.01, 0.02\"", "\"0, 0.01\"", 1), point(Check::Setup, true), "8 values for 3 by 3 slews"),
    ];
    for (at, (changed, point, message)) in broken.iter().enumerate() {
        assert_ne!(changed, &text, "case {at} changes nothing");
        let library = read(&format!("broken{at}.lib"), changed).unwrap();
        let error = short_value(&library, CELL, point, &slews).unwrap_err().to_string();
        assert!(error.contains(message), "case {at}: {error}");
    }
}
