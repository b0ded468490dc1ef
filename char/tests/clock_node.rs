// DFFR_S1's CN struck down with the clock low and 0 stored, on the extracted netlist
//
// This pair holds at 7 to 10 pC and upsets at 5 and 6 pC, so only a search that starts at or
// below 1 pC finds its critical charge. The runs need build/extracted/DFFR_S1.spice from
// `signoff extract`, the kit under PDK_ROOT and ngspice.

use std::path::{Path, PathBuf};

use elstak_char::corner::{read_corners, Kit};
use elstak_char::flipflop;
use elstak_char::pool::{self, Job};
use elstak_char::qcrit::{self, examine, nets, Outcome, Pair, Session, MOST, STATES};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

#[test]
fn the_clock_node_bisects_alike_from_one_pc_and_from_half_a_pc() {
    let path = root().join("build/extracted/DFFR_S1.spice");
    assert!(path.exists(), "{} is missing: run make extract first", path.display());
    let subckt = flipflop::read(&path, "DFFR_S1").unwrap();
    let corner = read_corners(&root().join("signoff/elstak.limits.toml")).unwrap().into_iter().find(|corner| corner.name == "tt").unwrap();
    let kit = Kit::find(std::env::var("PDK_ROOT").ok().as_deref()).unwrap();
    let header = corner.header(&kit);
    let folder = root().join("build/char/tests/clock_node");

    // settle, and find CN high with the clock low and 0 stored
    println!("settling DFFR_S1 at tt");
    let job = Job { folder: folder.join("settle"), deck: qcrit::settle_deck(&header, &subckt, corner.vdd), spiceinit: kit.spiceinit() };
    pool::run_one(&job, "ngspice").unwrap();
    let settled = qcrit::settled(&pool::read(&job.folder, pool::LOG).unwrap(), &subckt, corner.vdd).unwrap();
    let state = 0;
    assert!(!STATES[state].clock_high && !STATES[state].stored);
    let names = nets(&subckt);
    let at = names.iter().position(|net| net.eq_ignore_ascii_case("CN")).expect("DFFR_S1 has no net CN");
    assert!(settled[state][at] > corner.vdd / 2.0, "CN is {} V with the clock low", settled[state][at]);
    let node = flipflop::nodes(&subckt).into_iter().find(|node| node.name.eq_ignore_ascii_case("CN")).unwrap();
    let pair = Pair { node, state, down: true };
    let deck = qcrit::strike_deck(&header, &subckt, corner.vdd, &pair, &settled[state]).unwrap();

    // one search from the bench's first charge, one from half of it, side by side
    let search = |name: &str, start: f64| {
        let mut session = Session::start(&folder.join(name), &deck, &kit.spiceinit(), "ngspice", &pair, false, corner.vdd).unwrap();
        let outcome = examine(&mut session, start).unwrap();
        println!("CN, {}, struck down from {}: {} in {} runs", STATES[state].words(), qcrit::charge_words(start), outcome.words(), session.strikes.len());
        let highest = session.strikes.iter().map(|(charge, _)| *charge).fold(0.0, f64::max);
        (outcome, highest)
    };
    let ((full, full_highest), (half, half_highest)) = std::thread::scope(|scope| {
        let full = scope.spawn(|| search("from_1pc", MOST));
        let half = scope.spawn(|| search("from_0p5pc", 0.5e-12));
        (full.join().unwrap(), half.join().unwrap())
    });
    assert!(full_highest <= MOST && half_highest <= 0.5e-12, "struck at {full_highest:e} and {half_highest:e} C");
    let Outcome::Critical(from_full) = full else { panic!("CN holds at 1 pC: {}", full.words()) };
    let Outcome::Critical(from_half) = half else { panic!("CN holds at 0.5 pC: {}", half.words()) };
    let ratio = from_full / from_half;
    assert!((ratio - 1.0).abs() <= 0.02, "from 1 pC {}, from 0.5 pC {}", full.words(), half.words());
}
