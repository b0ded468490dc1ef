// The critical-charge bench against its own runs, a hand calculation and broken inputs
//
// These runs need the kit under PDK_ROOT and ngspice; a missing one fails the test.

use std::path::{Path, PathBuf};

use elstak_char::corner::{read_corners, Corner, Kit};
use elstak_char::flipflop::{self, nets, Node, Subckt};
use elstak_char::measure::printed;
use elstak_char::pool::{self, Job};
use elstak_char::qcrit::{self, bisect, examine, Outcome, Pair, Session, FALL, MOST, RISE, STATES};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

fn corner(name: &str) -> (Corner, Kit, String) {
    let corner = read_corners(&root().join("signoff/elstak.limits.toml")).unwrap().into_iter().find(|corner| corner.name == name).unwrap();
    let kit = Kit::find(std::env::var("PDK_ROOT").ok().as_deref()).unwrap();
    let header = corner.header(&kit);
    (corner, kit, header)
}

fn plain() -> Subckt {
    flipflop::read(&root().join("cells/DFFR_N1.spice"), "DFFR_N1").unwrap()
}

fn folder(name: &str) -> PathBuf {
    root().join("build/char/tests/qcrit").join(name)
}

/// Every net's level in the four states, from the settle deck.
fn settle(name: &str, subckt: &Subckt, kit: &Kit, header: &str, vdd: f64) -> Vec<Vec<f64>> {
    let job = Job { folder: folder(name), deck: qcrit::settle_deck(header, subckt, vdd), spiceinit: kit.spiceinit() };
    pool::run_one(&job, "ngspice").unwrap();
    qcrit::settled(&pool::read(&job.folder, pool::LOG).unwrap(), subckt, vdd).unwrap()
}

fn node(subckt: &Subckt, name: &str) -> Node {
    flipflop::nodes(subckt).into_iter().find(|node| node.name == name).unwrap()
}

fn session(name: &str, subckt: &Subckt, kit: &Kit, header: &str, vdd: f64, pair: &Pair, levels: &[f64]) -> Session {
    let deck = qcrit::strike_deck(header, subckt, vdd, pair, levels).unwrap();
    Session::start(&folder(name), &deck, &kit.spiceinit(), "ngspice", pair, STATES[pair.state].stored, vdd).unwrap()
}

/// SA holds 1 with the clock low and 0 stored, and 0 with 1 stored. A 20 fC strike pulls it
/// down from 1 and up from 0, and the sense source passes the charge asked for within 2%.
#[test]
fn a_strike_pulls_a_high_node_down_and_a_low_node_up() {
    let (corner, kit, header) = corner("tt");
    let subckt = plain();
    let settled = settle("sense_settle", &subckt, &kit, &header, corner.vdd);
    let at = nets(&subckt).iter().position(|net| net == "SA").unwrap();
    for (state, down) in [(0, true), (1, false)] {
        let level = settled[state][at];
        assert_eq!(level > corner.vdd / 2.0, down, "SA is {level} V in state {state}");
        let pair = Pair { node: node(&subckt, "SA"), state, down };
        let mut struck = session(&format!("sense_{state}"), &subckt, &kit, &header, corner.vdd, &pair, &settled[state]);
        let charge = 20e-15;
        let strike = struck.strike(charge).unwrap();
        if down {
            assert!(strike.extreme < level - 0.1, "SA at {level} V went only to {} V", strike.extreme);
        } else {
            assert!(strike.extreme > level + 0.1, "SA at {level} V went only to {} V", strike.extreme);
        }
        // the second calculation of the charge: the sense source's current, integrated
        assert!((strike.injected / charge - 1.0).abs() < 0.02, "{:e} C passed for {charge:e} C", strike.injected);
        // the amplitude that the deck sets is the charge over (fall - rise)
        assert!((qcrit::amplitude(charge) * (FALL - RISE) - charge).abs() < 1e-24);
    }
}

/// DFFR_N1's slave storage node SA, with the clock low, in the stored state where it is weaker:
/// the bisected critical charge lies within a factor of 1.5 of C V / 2, from its small-signal
/// capacitance, plus the restoring current at VDD/2 over the pulse's 250 ps.
#[test]
fn dffr_n1_slave_node_against_a_hand_calculation() {
    let (corner, kit, header) = corner("tt");
    let vdd = corner.vdd;
    let subckt = plain();
    let settled = settle("hand_settle", &subckt, &kit, &header, vdd);
    let names = nets(&subckt);
    let sa = names.iter().position(|net| net == "SA").unwrap();
    let sb = names.iter().position(|net| net == "SB").unwrap();
    let mut weakest: Option<(f64, usize)> = None;
    for state in [0, 1] {
        let down = settled[state][sa] > vdd / 2.0;
        let pair = Pair { node: node(&subckt, "SA"), state, down };
        let mut struck = session(&format!("hand_{state}"), &subckt, &kit, &header, vdd, &pair, &settled[state]);
        let charge = bisect(&mut struck, MOST).unwrap();
        if weakest.map_or(true, |(least, _)| charge < least) {
            weakest = Some((charge, state));
        }
    }
    let (bisected, state) = weakest.unwrap();
    let levels = &settled[state];
    let level = |high: bool| if high { vdd } else { 0.0 };
    let held = STATES[state];
    let nodeset: Vec<String> = names.iter().zip(levels).map(|(net, volts)| format!("v({net})={volts:.6}")).collect();
    let top = |title: &str| flipflop::top_level(title, &header, &subckt, vdd, flipflop::TIGHT);
    let deck = top("hand calculation of SA") + &format!(
        "v_clk CLK 0 {}\nv_d D 0 {}\nv_rn RN 0 {vdd}\n\
         i_ac 0 SA dc 0 ac 1\n.nodeset {}\n.control\nac lin 1 1e9 1e9\nlet elstak_c_0 = imag(1/v(SA))/(2*pi*1e9)\nprint elstak_c_0\n.endc\n.end\n",
        level(held.clock_high),
        level(!held.stored),
        nodeset.join(" ")
    );
    let capacitance = folder("hand_c");
    pool::run_one(&Job { folder: capacitance.clone(), deck, spiceinit: kit.spiceinit() }, "ngspice").unwrap();
    let c = printed(&pool::read(&capacitance, pool::LOG).unwrap(), "c", 1).unwrap()[0];
    let deck = top("restoring current of SA") + &format!(
        "v_clk CLK 0 {}\nv_d D 0 {}\nv_rn RN 0 {vdd}\n\
         v_sa SA 0 {}\nv_sb SB 0 {}\n.control\nop\nlet elstak_i_0 = i(v_sa)\nprint elstak_i_0\n.endc\n.end\n",
        level(held.clock_high),
        level(!held.stored),
        vdd / 2.0,
        levels[sb]
    );
    let restoring = folder("hand_i");
    pool::run_one(&Job { folder: restoring.clone(), deck, spiceinit: kit.spiceinit() }, "ngspice").unwrap();
    let current = printed(&pool::read(&restoring, pool::LOG).unwrap(), "i", 1).unwrap()[0].abs();
    let hand = c * vdd / 2.0 + current * (RISE + FALL);
    println!(
        "SA, {}: C {:.2} fF, C V/2 {:.1} fC, restoring {:.1} uA over 250 ps {:.1} fC; hand {:.1} fC, bisected {:.1} fC",
        held.words(),
        c * 1e15,
        c * vdd / 2.0 * 1e15,
        current * 1e6,
        current * (RISE + FALL) * 1e15,
        hand * 1e15,
        bisected * 1e15
    );
    assert!(c > 1e-15 && c < 100e-15, "capacitance {c:e} F is not that of a node");
    let ratio = bisected / hand;
    let held = (1.0 / 1.5..=1.5).contains(&ratio);
    // a miss stays in as a listed row of signoff/pending, and a row under which nothing fails goes
    let key = "plan:study:qcrit_hand";
    if held {
        assert!(!listed(key), "the hand calculation holds (ratio {ratio:.3}): remove the row {key} from signoff/pending");
    } else {
        assert!(listed(key), "bisected {bisected:e} C against the hand figure {hand:e} C (ratio {ratio:.3}), and signoff/pending has no row {key}");
        println!("listed miss {key}: the ratio is {ratio:.3}, outside 1/1.5 to 1.5");
    }
}

/// DFFR_S1's CN, struck down with the clock low and 0 stored, holds at 7 to 10 pC and upsets at
/// 5 and 6 pC, so only a search that starts at or below 1 pC finds its critical charge. The
/// search from 1 pC and one from 0.5 pC must both upset and agree within 2%. This run needs
/// build/extracted/DFFR_S1.spice from `signoff extract`.
#[test]
fn the_clock_node_bisects_alike_from_one_pc_and_from_half_a_pc() {
    let path = root().join("build/extracted/DFFR_S1.spice");
    assert!(path.exists(), "{} is missing: run make extract first", path.display());
    let subckt = flipflop::read(&path, "DFFR_S1").unwrap();
    let (corner, kit, header) = corner("tt");

    // settle, and find CN high with the clock low and 0 stored
    println!("settling DFFR_S1 at tt");
    let settled = settle("cn_settle", &subckt, &kit, &header, corner.vdd);
    let state = 0;
    assert!(!STATES[state].clock_high && !STATES[state].stored);
    let names = nets(&subckt);
    let at = names.iter().position(|net| net.eq_ignore_ascii_case("CN")).expect("DFFR_S1 has no net CN");
    assert!(settled[state][at] > corner.vdd / 2.0, "CN is {} V with the clock low", settled[state][at]);
    let pair = Pair { node: node(&subckt, &names[at]), state, down: true };

    // one search from the bench's first charge, one from half of it, side by side
    let search = |name: &str, start: f64| {
        let mut struck = session(name, &subckt, &kit, &header, corner.vdd, &pair, &settled[state]);
        let outcome = examine(&mut struck, start).unwrap();
        println!("CN, {}, struck down from {}: {} in {} runs", STATES[state].words(), qcrit::charge_words(start), outcome.words(), struck.strikes.len());
        let highest = struck.strikes.iter().map(|(charge, _)| *charge).fold(0.0, f64::max);
        (outcome, highest)
    };
    let ((full, full_highest), (half, half_highest)) = std::thread::scope(|scope| {
        let full = scope.spawn(|| search("cn_from_1pc", MOST));
        let half = scope.spawn(|| search("cn_from_0p5pc", 0.5e-12));
        (full.join().unwrap(), half.join().unwrap())
    });
    assert!(full_highest <= MOST && half_highest <= 0.5e-12, "struck at {full_highest:e} and {half_highest:e} C");
    let Outcome::Critical(from_full) = full else { panic!("CN holds at 1 pC: {}", full.words()) };
    let Outcome::Critical(from_half) = half else { panic!("CN holds at 0.5 pC: {}", half.words()) };
    let ratio = from_full / from_half;
    assert!((ratio - 1.0).abs() <= 0.02, "from 1 pC {}, from 0.5 pC {}", full.words(), half.words());
}

/// Whether signoff/pending holds a row with this key.
fn listed(key: &str) -> bool {
    let text = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    text.lines().any(|line| line.split_whitespace().next() == Some(key))
}

#[test]
fn an_unknown_node_is_refused() {
    let (corner, _, header) = corner("tt");
    let subckt = plain();
    let mut pair = Pair { node: node(&subckt, "SA"), state: 0, down: true };
    pair.node.name = "NOSUCH".into();
    let levels = vec![0.0; nets(&subckt).len()];
    let error = qcrit::strike_deck(&header, &subckt, corner.vdd, &pair, &levels).unwrap_err().to_string();
    assert!(error.contains("no node NOSUCH"), "{error}");
}

fn broken_session(name: &str, ngspice: &str) -> String {
    let (corner, kit, header) = corner("tt");
    let subckt = plain();
    let pair = Pair { node: node(&subckt, "SA"), state: 0, down: true };
    let levels = vec![0.0; nets(&subckt).len()];
    let deck = qcrit::strike_deck(&header, &subckt, corner.vdd, &pair, &levels).unwrap();
    match Session::start(&folder(name), &deck, &kit.spiceinit(), ngspice, &pair, false, corner.vdd) {
        Err(error) => error.to_string(),
        Ok(mut session) => session.strike(20e-15).map(|strike| format!("{strike:?}")).unwrap_or_else(|error| error.to_string()),
    }
}

#[test]
fn ngspice_missing_from_path_fails() {
    let error = broken_session("missing", "nonexistent-ngspice");
    assert!(error.contains("cannot run nonexistent-ngspice"), "{error}");
}

#[test]
fn a_truncated_ngspice_output_fails() {
    let error = broken_session("truncated", "true");
    assert!(error.contains("ngspice ended before"), "{error}");
}

#[test]
fn a_garbled_ngspice_output_fails() {
    let script = root().join("tests/cases/qcrit/garbled_session.sh");
    let error = broken_session("garbled", &script.display().to_string());
    assert!(error.contains("has no number"), "{error}");
}

#[test]
fn a_missing_netlist_fails() {
    let error = flipflop::read(&root().join("build/no_such_folder/DFFR_N1.spice"), "DFFR_N1").unwrap_err().to_string();
    assert!(error.contains("DFFR_N1.spice"), "{error}");
}
