// Elstak characteriser

pub mod cells;
pub mod constraint;
pub mod corner;
pub mod deck;
pub mod figures;
pub mod flipflop;
pub mod history;
pub mod liberty;
pub mod logic;
pub mod measure;
pub mod pool;
pub mod pulse;
pub mod qcrit;
pub mod sequential;
pub mod specify;
pub mod wave;

use std::path::{Path, PathBuf};

use elstak_layout::Error;

use crate::cells::CellDef;
use crate::corner::{Corner, Kit};
use crate::deck::{Dut, Run};
use crate::liberty::{InputPin, LibCell, Library, OutputPin, Timing};
use crate::logic::{arcs, Arc};
use crate::measure::{Edge, Grid, Probes, Table};
use crate::pool::Job;
use crate::wave::Wave;

/// Where the characteriser reads and writes, and how it runs ngspice.
pub struct Options {
    pub extracted: PathBuf,
    pub limits: PathBuf,
    pub out: PathBuf,
    pub workers: usize,
    pub ngspice: String,
    pub pdk_root: Option<String>,
    /// Only these cells, or every cell where empty.
    pub cells: Vec<String>,
    /// Only this corner, or every corner of the limits file.
    pub corner: Option<String>,
}

impl Options {
    /// Whether the run leaves out a cell or a corner, so that its Liberty is not the library's.
    pub fn partial(&self) -> bool {
        !self.cells.is_empty() || self.corner.is_some()
    }

    /// Where the run writes its Liberty: OUT/lib for the whole library, OUT/partial for a
    /// partial run, so that a partial file is never taken for the library's.
    pub fn liberty_folder(&self) -> PathBuf {
        self.out.join(if self.partial() { "partial" } else { "lib" })
    }
}

/// Refuses a name in `wanted` that is not in `known`, in one line that lists the known names.
fn refuse_unknown(wanted: &[String], known: &[&str], what: &str) -> Result<(), Error> {
    match wanted.iter().find(|name| !known.contains(&name.as_str())) {
        Some(unknown) => Err(Error::new(format!("unknown {what} '{unknown}'; known: {}", known.join(", ")))),
        None => Ok(()),
    }
}

/// Whether `name` is among `wanted`, or `wanted` is empty.
fn chosen(wanted: &[String], name: &str) -> bool {
    wanted.is_empty() || wanted.iter().any(|wanted| wanted == name)
}

/// What one job is for, so that its runs can be measured once the pool is done.
enum Purpose {
    Arc { corner: usize, cell: usize, arc: Arc, runs: Vec<Run> },
    Pins { corner: usize, cell: usize, runs: Vec<Run>, states: usize },
}

fn dut(cell: &CellDef) -> Dut<'_> {
    Dut {
        name: &cell.name,
        netlist: &cell.netlist,
        ports: &cell.ports,
        inputs: &cell.inputs,
        output: cell.output.as_ref().map(|(name, _, _)| name.as_str()),
    }
}

fn read_wave(folder: &Path, run: &Run) -> Result<Wave, Error> {
    let place = folder.join(&run.file).display().to_string();
    let wave = Wave::parse(&pool::read(folder, &run.file)?, &place)?;
    if wave.time().len() > deck::MAX_STEPS {
        return Err(Error::new(format!("{place}: {} time points, past the limit of {}", wave.time().len(), deck::MAX_STEPS)));
    }
    if wave.end() < run.end() * (1.0 - 1e-9) {
        return Err(Error::new(format!("{place}: the run stops at {:e} s, short of {:e} s", wave.end(), run.end())));
    }
    Ok(wave)
}

/// The tables of one arc: each case measured at every point, the worse case kept at each.
fn measure_arc(folder: &Path, arc: &Arc, runs: &[Run], corner: &Corner, grid: &Grid, cell: &str) -> Result<[Table; 3], Error> {
    let size = grid.slews.len() * grid.loads.len();
    let mut worst: Option<[Table; 3]> = None;
    for case in runs.chunks(size) {
        let mut edges: Vec<Edge> = Vec::new();
        for run in case {
            let wave = read_wave(folder, run)?;
            let (input, rises) = run.input.clone().ok_or_else(|| Error::new("an arc's run has no input"))?;
            let (input, output) = (format!("v({input})"), format!("v({})", arc.output));
            let probes = Probes { input: &input, output: &output, supply: "i(v_vdd)" };
            let place = format!("{cell} {} at {}, {}", arc.input, corner.name, run.file);
            let found = measure::edge(&wave, &probes, rises, arc.output_rises, corner.vdd, run.load)
                .map_err(|error| Error::new(format!("{place}: {error}")))?;
            grid.cover(found.transition, &place)?;
            edges.push(found);
        }
        let shape = |pick: fn(&Edge) -> f64| Table(edges.chunks(grid.loads.len()).map(|row| row.iter().map(pick).collect()).collect());
        let tables = [shape(|e| e.delay), shape(|e| e.transition), shape(|e| e.energy)];
        worst = Some(match worst {
            None => tables,
            Some([d, t, e]) => [d.worst(&tables[0])?, t.worst(&tables[1])?, e.worst(&tables[2])?],
        });
    }
    worst.ok_or_else(|| Error::new(format!("{cell}: arc from {} has no case", arc.input)))
}

/// "!A&B" for A low and B high.
fn when(state: &[(String, bool)]) -> String {
    state.iter().map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

/// Characterises every cell at every corner and writes one Liberty file a corner under
/// out/lib, each with its slowest output edge in words. The ngspice runs stay under
/// out/char/CORNER/CELL.JOB.
pub fn characterise(options: &Options) -> Result<Vec<(PathBuf, String)>, Error> {
    // choose the corners and cells before anything is written
    let wanted_corner: Vec<String> = options.corner.iter().cloned().collect();
    let corners = corner::read_corners(&options.limits)?;
    refuse_unknown(&wanted_corner, &corners.iter().map(|corner| corner.name.as_str()).collect::<Vec<_>>(), "corner")?;
    let corners: Vec<Corner> = corners.into_iter().filter(|corner| chosen(&wanted_corner, &corner.name)).collect();
    let names = cells::names()?;
    refuse_unknown(&options.cells, &names.iter().map(String::as_str).collect::<Vec<_>>(), "cell")?;

    // a failed run leaves no Liberty of an earlier one behind
    let folder = options.liberty_folder();
    for corner in &corners {
        let path = folder.join(format!("{}.lib", corner.library_name()));
        if path.exists() {
            std::fs::remove_file(&path).map_err(|error| Error::new(format!("{}: {error}", path.display())))?;
        }
    }
    let cells: Vec<CellDef> = cells::library(&options.extracted)?.into_iter().filter(|cell| chosen(&options.cells, &cell.name)).collect();
    let flip_flops: Vec<cells::FlipFlopDef> = cells::flip_flops(&options.extracted)?.into_iter().filter(|flop| chosen(&options.cells, &flop.name)).collect();
    let kit = Kit::find(options.pdk_root.as_deref())?;
    let grid = Grid::library();
    let spiceinit = kit.spiceinit();
    let absolute = |path: &Path| std::fs::canonicalize(path).map_err(|error| Error::new(format!("{}: {error}", path.display())));

    let mut jobs = Vec::new();
    let mut purposes = Vec::new();
    for (corner_at, corner) in corners.iter().enumerate() {
        for (cell_at, cell) in cells.iter().enumerate() {
            let netlist = absolute(&cell.netlist)?;
            let mut dut = dut(cell);
            dut.netlist = &netlist;
            let base = options.out.join("char").join(&corner.name);
            let (deck, runs, states) = deck::pins_deck(corner, &kit, &dut, &grid);
            jobs.push(Job { folder: base.join(format!("{}.pins", cell.name)), deck, spiceinit: spiceinit.clone() });
            purposes.push(Purpose::Pins { corner: corner_at, cell: cell_at, runs, states });
            if let Some((output, _, function)) = &cell.output {
                for arc in arcs(output, function, &cell.inputs)? {
                    let (deck, runs) = deck::arc_deck(corner, &kit, &dut, &arc, &grid);
                    let edge = if arc.output_rises { "rise" } else { "fall" };
                    let folder = base.join(format!("{}.{}_{edge}", cell.name, arc.input));
                    jobs.push(Job { folder, deck, spiceinit: spiceinit.clone() });
                    purposes.push(Purpose::Arc { corner: corner_at, cell: cell_at, arc, runs });
                }
            }
        }
    }
    pool::run(&jobs, options.workers, &options.ngspice)?;

    // the flip-flops: every task of every flip-flop at every corner, the constraint points first
    let slews = sequential::constraint_slews(&grid);
    let subckts = flip_flops
        .iter()
        .map(|flop| flipflop::read(&absolute(&flop.netlist)?, &flop.name))
        .collect::<Result<Vec<_>, Error>>()?;
    let headers: Vec<String> = corners.iter().map(|corner| corner.header(&kit)).collect();
    let mut work = Vec::new();
    for corner in 0..corners.len() {
        for flop in 0..flip_flops.len() {
            for task in sequential::tasks(&slews) {
                work.push((corner, flop, task));
            }
        }
    }
    work.sort_by_key(|(_, flop, task)| (!matches!(task, sequential::Task::Point { .. }), *flop));
    let done = pool::map(&work, options.workers, |(corner, flop, task)| {
        let context = history::Context {
            header: &headers[*corner],
            spiceinit: &spiceinit,
            ngspice: &options.ngspice,
            vdd: corners[*corner].vdd,
            folder: options.out.join("char").join(&corners[*corner].name).join(&flip_flops[*flop].name),
            subckt: &subckts[*flop],
        };
        sequential::work(&context, task, &grid, &slews)
    })?;

    let mut libraries: Vec<Library> = corners
        .iter()
        .map(|corner| Library {
            corner: corner.clone(),
            grid: grid.clone(),
            constraint_slews: slews.clone(),
            cells: cells
                .iter()
                .map(|cell| LibCell {
                    name: cell.name.clone(),
                    kind: cell.kind,
                    area_um2: cell.area_um2,
                    leakage: Vec::new(),
                    inputs: Vec::new(),
                    output: cell.output.as_ref().map(|(name, text, _)| OutputPin {
                        name: name.clone(),
                        function: text.clone(),
                        timings: Vec::new(),
                    }),
                    flip_flop: None,
                })
                .collect(),
        })
        .collect();
    let mut halves: Vec<(usize, usize, Arc, [Table; 3])> = Vec::new();
    for (job, purpose) in jobs.iter().zip(purposes) {
        match purpose {
            Purpose::Pins { corner, cell, runs, states } => {
                let def = &cells[cell];
                let vdd = corners[corner].vdd;
                let mut pins = Vec::new();
                for input in &def.inputs {
                    let (mut rises, mut falls) = (Vec::new(), Vec::new());
                    for run in runs.iter().filter(|run| run.input.as_ref().is_some_and(|(pin, _)| pin == input)) {
                        let wave = read_wave(&job.folder, run)?;
                        let farads = measure::capacitance(&wave, &format!("i(v_{})", input.to_lowercase()), vdd)?;
                        if run.input.as_ref().is_some_and(|(_, rises)| *rises) {
                            rises.push(farads);
                        } else {
                            falls.push(farads);
                        }
                    }
                    let place = format!("{} {input} at {}", def.name, corners[corner].name);
                    pins.push(InputPin {
                        name: input.clone(),
                        rise_capacitance: measure::greatest(&rises, &place)?,
                        fall_capacitance: measure::greatest(&falls, &place)?,
                    });
                }
                let log = pool::read(&job.folder, pool::LOG)?;
                let currents = measure::printed(&log, "leak", states)
                    .map_err(|error| Error::new(format!("{}: {error}", job.folder.display())))?;
                let leakage = logic::states(&def.inputs)
                    .iter()
                    .zip(currents)
                    .map(|(state, amperes)| (when(state), -amperes * vdd))
                    .collect();
                let target = &mut libraries[corner].cells[cell];
                target.inputs = pins;
                target.leakage = leakage;
            }
            Purpose::Arc { corner, cell, arc, runs } => {
                let tables = measure_arc(&job.folder, &arc, &runs, &corners[corner], &grid, &cells[cell].name)?;
                halves.push((corner, cell, arc, tables));
            }
        }
    }
    // pair each input's rising and falling output into one timing group
    for (at, (corner, cell, arc, tables)) in halves.iter().enumerate() {
        if !arc.output_rises {
            continue;
        }
        let (_, _, _, falls) = halves
            .iter()
            .skip(at + 1)
            .find(|(c, k, other, _)| (c, k) == (corner, cell) && other.input == arc.input && !other.output_rises)
            .ok_or_else(|| Error::new(format!("{}: no falling arc from {}", cells[*cell].name, arc.input)))?;
        let timing = Timing {
            related: arc.input.clone(),
            sense: arc.sense,
            cell_rise: tables[0].clone(),
            rise_transition: tables[1].clone(),
            rise_energy: tables[2].clone(),
            cell_fall: falls[0].clone(),
            fall_transition: falls[1].clone(),
            fall_energy: falls[2].clone(),
        };
        if let Some(output) = libraries[*corner].cells[*cell].output.as_mut() {
            output.timings.push(timing);
        }
    }

    for (corner, library) in libraries.iter_mut().enumerate() {
        for (flop, def) in flip_flops.iter().enumerate() {
            // a stable sort kept each kind of task in its order
            let results: Vec<sequential::Done> =
                work.iter().zip(&done).filter(|((c, f, _), _)| (*c, *f) == (corner, flop)).map(|(_, result)| result.clone()).collect();
            let tables = sequential::assemble(results, &slews).map_err(|error| Error::new(format!("{} at {}: {error}", def.name, library.corner.name)))?;
            library.cells.push(LibCell {
                name: def.name.clone(),
                kind: liberty::Kind::Logic,
                area_um2: def.area_um2,
                leakage: Vec::new(),
                inputs: Vec::new(),
                output: None,
                flip_flop: Some(tables),
            });
        }
    }

    std::fs::create_dir_all(&folder).map_err(|error| Error::new(format!("{}: {error}", folder.display())))?;
    let mut written = Vec::new();
    for library in &libraries {
        let path = folder.join(format!("{}.lib", library.corner.library_name()));
        std::fs::write(&path, liberty::write(library)).map_err(|error| Error::new(format!("{}: {error}", path.display())))?;
        written.push((path, largest_transition(library)));
    }
    Ok(written)
}

/// The slowest output edge of a library, in words: against max_transition, it shows how much
/// of the slew index the cells use. A library of flip-flops, ties and fill has no such edge.
pub fn largest_transition(library: &Library) -> String {
    let limits = format!("max_transition {} ns, max_capacitance {} fF", library.grid.max_transition() * 1e9, library.grid.max_capacitance() * 1e15);
    let mut largest: Option<(f64, String)> = None;
    for cell in &library.cells {
        for timing in cell.output.iter().flat_map(|output| &output.timings) {
            for (edge, table) in [("rise", &timing.rise_transition), ("fall", &timing.fall_transition)] {
                for (row, values) in table.0.iter().enumerate() {
                    for (column, &value) in values.iter().enumerate() {
                        if largest.as_ref().is_none_or(|(most, _)| value > *most) {
                            let (slew, load) = (library.grid.slews[row], library.grid.loads[column]);
                            let place = format!("{} {} {edge}, slew {} ns, load {} fF", cell.name, timing.related, slew * 1e9, load * 1e15);
                            largest = Some((value, place));
                        }
                    }
                }
            }
        }
    }
    match largest {
        Some((value, place)) => format!("largest output transition {:.3} ns ({place}); {limits}", value * 1e9),
        None => format!("no combinational arc, so no largest output transition; {limits}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A run of the lightest load and sharpest slew.
    fn short_run() -> Run {
        Run { file: "w.txt".to_string(), input: None, levels: vec![], slew: 20e-12, load: 1e-15 }
    }

    fn wave_file(name: &str, rows: usize, end: f64) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("elstak-wave-{}-{name}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let mut text = String::from(" time v(y)\n");
        for row in 0..rows {
            text += &format!(" {:e} 0\n", end * row as f64 / (rows - 1) as f64);
        }
        std::fs::write(folder.join("w.txt"), text).unwrap();
        folder
    }

    #[test]
    fn a_run_of_the_step_limit_is_read_and_one_step_more_is_refused() {
        let run = short_run();
        assert!(read_wave(&wave_file("at", deck::MAX_STEPS, run.end()), &run).is_ok());
        let error = read_wave(&wave_file("past", deck::MAX_STEPS + 1, run.end()), &run).unwrap_err();
        assert!(error.to_string().contains("past the limit"), "{error}");
    }

    #[test]
    fn a_run_that_stops_short_is_refused() {
        let run = short_run();
        assert!(read_wave(&wave_file("short", 100, run.end() * 0.99), &run).unwrap_err().to_string().contains("short of"));
    }

    /// Two cells, each with its rising and falling transition at the heavier load.
    fn library_of(transitions: [(f64, f64); 2]) -> Library {
        let corner = corner::typical();
        let grid = Grid { slews: vec![1e-9], loads: vec![1e-15, 2e-15] };
        let flat = Table(vec![vec![0.0, 0.0]]);
        let cells = transitions
            .iter()
            .enumerate()
            .map(|(at, &(rise, fall))| LibCell {
                name: format!("C{at}"),
                kind: liberty::Kind::Logic,
                area_um2: 1.0,
                leakage: vec![],
                inputs: vec![],
                output: Some(OutputPin {
                    name: "Y".into(),
                    function: "!A".into(),
                    timings: vec![Timing {
                        related: "A".into(),
                        sense: logic::Sense::Negative,
                        cell_rise: flat.clone(),
                        rise_transition: Table(vec![vec![0.1e-9, rise]]),
                        cell_fall: flat.clone(),
                        fall_transition: Table(vec![vec![0.1e-9, fall]]),
                        rise_energy: flat.clone(),
                        fall_energy: flat.clone(),
                    }],
                }),
                flip_flop: None,
            })
            .collect();
        Library { corner, grid, constraint_slews: vec![], cells }
    }

    #[test]
    fn names_the_slowest_edge_in_either_order() {
        let named = |transitions| largest_transition(&library_of(transitions));
        assert!(named([(2e-9, 1e-9), (3e-9, 1e-9)]).starts_with("largest output transition 3.000 ns (C1 A rise, slew 1 ns, load 2 fF)"));
        assert!(named([(3e-9, 1e-9), (2e-9, 1e-9)]).starts_with("largest output transition 3.000 ns (C0 A rise, slew 1 ns, load 2 fF)"));
        assert!(named([(2e-9, 2.5e-9), (1e-9, 1e-9)]).starts_with("largest output transition 2.500 ns (C0 A fall,"));
        assert!(named([(2.5e-9, 2e-9), (1e-9, 1e-9)]).starts_with("largest output transition 2.500 ns (C0 A rise,"));
        let mut bare = library_of([(1e-9, 1e-9), (1e-9, 1e-9)]);
        bare.cells.iter_mut().for_each(|cell| cell.output = None);
        assert!(largest_transition(&bare).starts_with("no combinational arc, so no largest output transition; max_transition"));
    }

    #[test]
    fn names_states_as_liberty_conditions() {
        assert_eq!(when(&[("A".to_string(), false), ("B".to_string(), true)]), "!A&B");
        assert_eq!(when(&[]), "");
    }
}
