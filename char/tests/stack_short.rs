// The stack_short fault against the critical charge of the diffusion that it joins to SA
//
// `make stack-short` extracts DFFR_S1 with tests/faults/stack_short.patch applied; these runs
// need that netlist, the clean one from `signoff extract`, the kit under PDK_ROOT and ngspice.

use std::path::{Path, PathBuf};

use elstak_char::corner::{read_corners, Kit};
use elstak_char::flipflop::{self, nets, Subckt};
use elstak_char::pool::{self, Job};
use elstak_char::qcrit::{self, examine, Outcome, Pair, Session, MOST, STATES};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

/// The net on the far side of the slave input's NMOS stack from SN1: the stack's middle in
/// the clean cell, SA once XSI_NC1 is shorted.
fn stack_middle(subckt: &Subckt) -> Result<String, String> {
    let found: Vec<String> = subckt
        .devices
        .iter()
        .filter(|device| device.nmos() && device.gate.eq_ignore_ascii_case("C"))
        .filter_map(|device| {
            if device.source.eq_ignore_ascii_case("SN1") {
                Some(device.drain.clone())
            } else if device.drain.eq_ignore_ascii_case("SN1") {
                Some(device.source.clone())
            } else {
                None
            }
        })
        .collect();
    match found.as_slice() {
        [net] => Ok(net.clone()),
        [] => Err(format!("{}: no NMOS on C next to SN1, so the slave input's stack is not found", subckt.name)),
        _ => Err(format!("{}: {} NMOS on C next to SN1, where the slave input's stack has one", subckt.name, found.len())),
    }
}

/// The critical charge of a strike down on the stack's middle with the clock low and SA at 1,
/// struck first at `least` and bisected below it where that upsets.
fn middle_strike(name: &str, subckt: &Subckt, least: f64) -> (String, Outcome) {
    let corner = read_corners(&root().join("signoff/elstak.limits.toml")).unwrap().into_iter().find(|corner| corner.name == "tt").unwrap();
    let kit = Kit::find(std::env::var("PDK_ROOT").ok().as_deref()).unwrap();
    let header = corner.header(&kit);
    let folder = root().join("build/char/tests/stack_short").join(name);

    // settle, and hold SA at 1 with the clock low
    let job = Job { folder: folder.join("settle"), deck: qcrit::settle_deck(&header, subckt, corner.vdd), spiceinit: kit.spiceinit() };
    pool::run_one(&job, "ngspice").unwrap();
    let settled = qcrit::settled(&pool::read(&job.folder, pool::LOG).unwrap(), subckt, corner.vdd).unwrap();
    let state = 0;
    assert!(!STATES[state].clock_high && !STATES[state].stored);
    let sa = nets(subckt).iter().position(|net| net.eq_ignore_ascii_case("SA")).unwrap();
    assert!(settled[state][sa] > corner.vdd / 2.0, "{name}: SA is {} V with the clock low and 0 stored", settled[state][sa]);

    // strike the middle through its n+ junction
    let middle = stack_middle(subckt).unwrap();
    let node = flipflop::nodes(subckt).into_iter().find(|node| node.name == middle).unwrap();
    let pair = Pair { node, state, down: true };
    let deck = qcrit::strike_deck(&header, subckt, corner.vdd, &pair, &settled[state]).unwrap();
    let mut session = Session::start(&folder.join("strike"), &deck, &kit.spiceinit(), "ngspice", &pair, false, corner.vdd).unwrap();
    let outcome = examine(&mut session, least).unwrap();
    println!("{name}: strike on {middle}, {}: {}", STATES[state].words(), outcome.words());
    (middle, outcome)
}

fn extracted(path: &Path) -> Subckt {
    assert!(path.exists(), "{} is missing: run make extract stack-short first", path.display());
    flipflop::read(path, "DFFR_S1").unwrap()
}

#[test]
fn the_short_lowers_the_critical_charge_of_the_stack_middle() {
    let clean = extracted(&root().join("build/extracted/DFFR_S1.spice"));
    let patched = extracted(&root().join("build/faults/stack_short/copy/build/extracted/DFFR_S1.spice"));
    let (clean_node, clean_outcome) = middle_strike("clean", &clean, MOST);
    assert!(clean_node.eq_ignore_ascii_case("M_SI_NC"), "the clean stack's middle is {clean_node}");
    let clean_charge = match clean_outcome {
        Outcome::Critical(charge) | Outcome::Above(charge) => charge,
    };

    // the patched cell is struck first at the clean cell's figure, so it must upset there
    let (patched_node, patched_outcome) = middle_strike("patched", &patched, clean_charge);
    assert!(patched_node.eq_ignore_ascii_case("SA"), "the patched stack's middle is {patched_node}, not SA");
    let Outcome::Critical(patched_charge) = patched_outcome else {
        panic!("the patched cell does not upset at the clean figure: {}", patched_outcome.words());
    };
    assert!(patched_charge < clean_charge, "patched {} is not below clean {}", patched_outcome.words(), clean_outcome.words());
    println!("the short lowers the critical charge from {} to {}", clean_outcome.words(), patched_outcome.words());
}

#[test]
fn a_netlist_without_the_stack_fails() {
    let path = root().join("build/extracted/DFFR_S1.spice");
    let clean = extracted(&path);
    let middle = stack_middle(&clean).unwrap();
    let text = std::fs::read_to_string(&path).unwrap();
    let cut: String = text
        .lines()
        .filter(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            let ends = |a: &str, b: &str| words[1] == a && words[3].eq_ignore_ascii_case(b);
            !(words.len() > 3 && words[2].eq_ignore_ascii_case("C") && (ends(&middle, "SN1") || ends("sn1", &middle)))
        })
        .map(|line| format!("{line}\n"))
        .collect();
    assert_eq!(cut.lines().count() + 1, text.lines().count(), "the stack's far device was not found to cut");
    let subckt = flipflop::parse(&cut, "DFFR_S1", "cut netlist").unwrap();
    let error = stack_middle(&subckt).unwrap_err();
    println!("{error}");
    assert!(error.contains("no NMOS on C next to SN1"), "{error}");
}
