// Figures of the typical Liberty file against a hand calculation and a second simulation
//
// These runs need the netlists of `make extract`, the committed lib/ and the kit under
// PDK_ROOT; a missing one fails the test.

use std::path::{Path, PathBuf};

use elstak_char::corner::{read_corners, Corner, Kit};
use elstak_char::figures::cell_figures;
use elstak_char::liberty::{self, Group};
use elstak_char::measure::{self, printed, Grid};
use elstak_char::pool::{self, Job};
use elstak_char::wave::Wave;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

fn typical() -> (Corner, Kit, Group) {
    let corners = read_corners(&root().join("signoff/elstak.limits.toml")).unwrap();
    let corner = corners.into_iter().find(|corner| corner.name == "tt").expect("no corner tt");
    let kit = Kit::find(std::env::var("PDK_ROOT").ok().as_deref()).unwrap();
    let path = root().join("lib").join(format!("{}.lib", corner.library_name()));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    (corner, kit, liberty::read(&text).unwrap())
}

fn netlist(cell: &str) -> PathBuf {
    let path = root().join("build/extracted").join(format!("{cell}.spice"));
    assert!(path.is_file(), "{}: run make extract first", path.display());
    path
}

/// Runs one deck in a run folder of its own under build/char/tests and returns its folder.
fn simulate(name: &str, corner: &Corner, kit: &Kit, body: &str) -> PathBuf {
    let deck = format!("* elstak char test: {name}\n{}\n.option method=gear reltol=1e-4 chgtol=1e-16\n{body}.end\n", corner.header(kit));
    let folder = root().join("build/char/tests").join(name);
    pool::run_one(&Job { folder: folder.clone(), deck, spiceinit: kit.spiceinit() }, "ngspice").unwrap();
    folder
}

fn table_at(library: &Group, kind: &str, slew: f64, load: f64) -> f64 {
    let cell = library.named("cell", "INV_S1").unwrap();
    let timing = cell.named("pin", "Y").unwrap().all("timing").next().unwrap();
    let group = timing.all(kind).next().unwrap();
    let values = group.numbers("values").unwrap();
    let grid = Grid::library();
    let rows = values.chunks(7).map(|row| row.iter().map(|ns| ns * 1e-9).collect()).collect();
    measure::Table(rows).at(&grid, slew, load).unwrap()
}

/// The fall delay of INV_S1 into the heaviest load, from a sharp input, is the load's charge
/// from VDD to VDD/2 over the stack's on-current; the rise delay likewise with the PMOS
/// stack. The on-current is the mean of those at the output's start and at its midpoint.
#[test]
fn inv_delay_is_load_charge_over_on_current() {
    let (corner, kit, library) = typical();
    let vdd = corner.vdd;
    let body = format!(
        ".include {}\nxdut A Y VDD VSS INV_S1\nv_vdd VDD 0 {vdd}\nv_vss VSS 0 0\nv_a A 0 {vdd}\nv_y Y 0 {vdd}\n.control\nset numdgt=10\n\
         op\nlet elstak_on_0 = i(v_y)\nprint elstak_on_0\nalter v_y = {half}\nop\nlet elstak_on_1 = i(v_y)\nprint elstak_on_1\n\
         alter v_a = 0\nalter v_y = 0\nop\nlet elstak_on_2 = i(v_y)\nprint elstak_on_2\nalter v_y = {half}\nop\nlet elstak_on_3 = i(v_y)\nprint elstak_on_3\n.endc\n",
        netlist("INV_S1").display(),
        half = vdd / 2.0
    );
    let folder = simulate("inv_on_current", &corner, &kit, &body);
    let log = std::fs::read_to_string(folder.join(pool::LOG)).unwrap();
    let on: Vec<f64> = printed(&log, "on", 4).unwrap().iter().map(|amperes| amperes.abs()).collect();
    let (n, p) = ((on[0] + on[1]) / 2.0, (on[2] + on[3]) / 2.0);
    let grid = Grid::library();
    let (slew, load) = (grid.slews[0], grid.max_capacitance());
    let hand_fall = load * vdd / 2.0 / n;
    let hand_rise = load * vdd / 2.0 / p;
    let table_fall = table_at(&library, "cell_fall", slew, load);
    let table_rise = table_at(&library, "cell_rise", slew, load);
    println!("NMOS stack {:.1} uA, PMOS stack {:.1} uA", n * 1e6, p * 1e6);
    println!("fall: hand {:.1} ps, table {:.1} ps", hand_fall * 1e12, table_fall * 1e12);
    println!("rise: hand {:.1} ps, table {:.1} ps", hand_rise * 1e12, table_rise * 1e12);
    // 15% holds the table to the hand figure; the two edges differ by more than that, so
    // a swapped edge or a factor of two fails
    assert!((table_fall / hand_fall - 1.0).abs() < 0.15, "fall {table_fall:e} s against {hand_fall:e} s");
    assert!((table_rise / hand_rise - 1.0).abs() < 0.15, "rise {table_rise:e} s against {hand_rise:e} s");
    assert!((hand_rise / hand_fall - 1.0).abs() > 0.3, "the edges are too alike to tell apart");
}

/// The FO4 delays that doc/figures.rst gives for INV_S1, read from the typical tables,
/// against a chain of INV_S1 in ngspice in which each stage drives four inputs.
#[test]
fn inv_fo4_matches_a_chain_of_inverters() {
    let (corner, kit, library) = typical();
    let figures = cell_figures(&library, "INV_S1").unwrap();
    let fo4 = &figures.fo4[0];
    let vdd = corner.vdd;
    // n0 ramps; stages 1 to 4 each drive the next and three more inverters; the measured
    // stage is 3, whose input comes from a stage that itself drives four
    let mut body = format!(".include {}\nv_vdd VDD 0 {vdd}\nv_vss VSS 0 0\n", netlist("INV_S1").display());
    body += &format!("v_in n0 0 pwl(0 0 0.2n 0 0.3n {vdd} 6n {vdd} 6.1n 0)\n");
    for stage in 1..=5 {
        body += &format!("x{stage} n{} n{stage} VDD VSS INV_S1\n", stage - 1);
        for extra in 0..3 {
            body += &format!("x{stage}_{extra} n{stage} d{stage}_{extra} VDD VSS INV_S1\n");
        }
    }
    body += ".control\nset wr_singlescale\nset wr_vecnames\ntran 5p 12n 0 5p\nwrdata chain.txt v(n2) v(n3)\n.endc\n";
    let folder = simulate("inv_fo4_chain", &corner, &kit, &body);
    let wave = Wave::parse(&std::fs::read_to_string(folder.join("chain.txt")).unwrap(), "chain").unwrap();
    // n0 rises, so n2 rises and n3 falls; at 6 ns n0 falls, so n3 rises
    let half = vdd / 2.0;
    let fall = wave.crossing("v(n3)", half, false, 0.0).unwrap() - wave.crossing("v(n2)", half, true, 0.0).unwrap();
    let rise = wave.crossing("v(n3)", half, true, 6e-9).unwrap() - wave.crossing("v(n2)", half, false, 6e-9).unwrap();
    println!("FO4 rise: tables {:.1} ps, chain {:.1} ps", fo4.rise * 1e12, rise * 1e12);
    println!("FO4 fall: tables {:.1} ps, chain {:.1} ps", fo4.fall * 1e12, fall * 1e12);
    assert!((fo4.rise / rise - 1.0).abs() < 0.10, "rise {:e} s against the chain's {rise:e} s", fo4.rise);
    assert!((fo4.fall / fall - 1.0).abs() < 0.10, "fall {:e} s against the chain's {fall:e} s", fo4.fall);
    assert!((rise / fall - 1.0).abs() > 0.2, "the edges are too alike to tell a swap");
}
