// The flip-flop schematics: DFFR_N1 against its width table, the twin and the keeper reference
// against DFFR_N1, and the function bench on every schematic at tt and ss

use std::path::{Path, PathBuf};

use elstak_char::corner::{read_corners, Kit};
use elstak_char::flipflop::{self, Device, Subckt};
use elstak_char::pool::{self, Job};

/// The devices that the keeper reference gives two fingers.
const WIDER_KEEPER: [&str; 2] = ["XMK_PB", "XMK_PC"];

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

fn plain() -> Subckt {
    flipflop::read(&root().join("cells/DFFR_N1.spice"), "DFFR_N1").unwrap()
}

fn keeper_reference() -> Subckt {
    flipflop::read(&root().join("tests/cases/dffr/DFFR_N1_keeper.spice"), "DFFR_N1").unwrap()
}

/// Every DFFR_S1 candidate, by file; the chosen one is cells/DFFR_S1.spice. The keeper
/// reference shares their folder but is no candidate.
fn candidates() -> Vec<PathBuf> {
    let mut found = vec![root().join("cells/DFFR_S1.spice")];
    let folder = root().join("tests/cases/dffr");
    let mut cases: Vec<PathBuf> = std::fs::read_dir(&folder)
        .unwrap()
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|ext| ext == "spice"))
        .filter(|path| path.file_stem().is_some_and(|stem| stem.to_string_lossy().starts_with("DFFR_S1")))
        .collect();
    cases.sort();
    found.extend(cases);
    found
}

/// Rows of a width table: device, kind, width in um.
fn table(text: &str) -> Result<Vec<(String, String, f64)>, String> {
    let mut rows = Vec::new();
    for (at, line) in text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty() && !line.starts_with('#')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [device, kind, width, ..] = words.as_slice() else { return Err(format!("line {}: fewer than three fields", at + 1)) };
        let width: f64 = width.parse().map_err(|_| format!("line {}: width '{width}' is not a number", at + 1))?;
        if !["nmos", "pmos"].contains(kind) {
            return Err(format!("line {}: kind '{kind}' is not nmos or pmos", at + 1));
        }
        rows.push((device.to_string(), kind.to_string(), width));
    }
    Ok(rows)
}

/// The schematic against the table: the same devices, kinds and widths, in any order.
fn against_table(subckt: &Subckt, rows: &[(String, String, f64)]) -> Result<(), String> {
    if subckt.devices.len() != rows.len() {
        return Err(format!("{} devices in the schematic, {} in the table", subckt.devices.len(), rows.len()));
    }
    for (name, kind, width) in rows {
        let device = subckt.devices.iter().find(|device| device.name == *name).ok_or(format!("{name} is not in the schematic"))?;
        let found = if device.nmos() { "nmos" } else { "pmos" };
        if found != kind || (device.w * device.m - width).abs() > 1e-9 {
            return Err(format!("{name} is {found} {} um in the schematic, {kind} {width} um in the table", device.w * device.m));
        }
    }
    Ok(())
}

#[test]
fn dffr_n1_has_the_widths_of_its_table() {
    let text = std::fs::read_to_string(root().join("tests/cases/dffr/DFFR_N1.widths")).unwrap();
    let rows = table(&text).unwrap();
    against_table(&plain(), &rows).unwrap();
    // a narrower keeper, a missing row and a garbled row are each refused
    let mut narrow = plain();
    narrow.devices.iter_mut().find(|device| device.name == "XSK_NB").unwrap().w = 0.5;
    assert!(against_table(&narrow, &rows).unwrap_err().contains("XSK_NB"));
    assert!(against_table(&plain(), &rows[1..]).is_err());
    assert!(table("XQ_N nmos wide reason\n").is_err());
    assert!(table("XQ_N nfet 1 reason\n").is_err());
}

/// The two devices of `stacked` that replace `device`: same gate, model and size, in series
/// from its drain to its source through a middle net of their own.
fn twin_of(device: &Device, stacked: &Subckt) -> Result<(), String> {
    let same = |other: &&Device| {
        other.gate == device.gate && other.model == device.model && other.w == device.w && other.l == device.l && other.m == device.m
    };
    let ends = |other: &Device, net: &str| other.drain == net || other.source == net;
    for first in stacked.devices.iter().filter(same).filter(|other| ends(other, &device.drain)) {
        let middle = if first.drain == device.drain { &first.source } else { &first.drain };
        let second = stacked.devices.iter().filter(same).find(|other| other.name != first.name && ends(other, middle) && ends(other, &device.source));
        let others = stacked.devices.iter().filter(|other| ends(other, middle)).count();
        if second.is_some() && others == 2 && middle != &device.source {
            return Ok(());
        }
    }
    Err(format!("{} has no twin pair in {}", device.name, stacked.name))
}

fn is_twin(plain: &Subckt, stacked: &Subckt) -> Result<(), String> {
    if stacked.devices.len() != 2 * plain.devices.len() {
        return Err(format!("{} devices against twice {}", stacked.devices.len(), plain.devices.len()));
    }
    plain.devices.iter().try_for_each(|device| twin_of(device, stacked))
}

#[test]
fn the_twin_stacks_every_device_of_dffr_n1_at_its_width() {
    let twin = flipflop::read(&root().join("tests/cases/dffr/DFFR_S1_twin.spice"), "DFFR_S1").unwrap();
    is_twin(&plain(), &twin).unwrap();
    // a narrower device in the stack is no twin
    let mut narrow = twin.clone();
    narrow.devices[0].w = 0.5;
    assert!(is_twin(&plain(), &narrow).is_err());
    // nor is DFFR_N1 itself
    assert!(is_twin(&plain(), &plain()).is_err());
}

#[test]
fn the_chosen_dffr_s1_is_a_candidate() {
    let chosen = std::fs::read_to_string(root().join("cells/DFFR_S1.spice")).unwrap();
    let body = |text: &str| text.lines().filter(|line| !line.starts_with('*')).map(str::to_string).collect::<Vec<_>>();
    let cases = candidates();
    assert!(cases[1..].iter().any(|path| body(&std::fs::read_to_string(path).unwrap()) == body(&chosen)), "cells/DFFR_S1.spice is no candidate of tests/cases/dffr");
}

/// The reference against DFFR_N1: the same devices, nets, models and sizes, except that the
/// master keeper's pull-up has two fingers where DFFR_N1 has one.
fn has_wider_keeper(plain: &Subckt, reference: &Subckt) -> Result<(), String> {
    if reference.devices.len() != plain.devices.len() {
        return Err(format!("{} devices against {}", reference.devices.len(), plain.devices.len()));
    }
    for device in &plain.devices {
        let found = reference.devices.iter().find(|other| other.name == device.name).ok_or(format!("{} is not in the reference", device.name))?;
        let wider = WIDER_KEEPER.contains(&device.name.as_str());
        if wider && device.m != 1.0 {
            return Err(format!("{} has m={} in {}, not 1", device.name, device.m, plain.name));
        }
        let expected = Device { m: if wider { 2.0 } else { device.m }, ..device.clone() };
        if *found != expected {
            return Err(format!("{} is {found:?} in the reference, not {expected:?}", device.name));
        }
    }
    Ok(())
}

#[test]
fn the_keeper_reference_is_dffr_n1_with_the_wider_keeper() {
    let reference = keeper_reference();
    eprintln!("DFFR_N1_keeper: {} devices against DFFR_N1", reference.devices.len());
    has_wider_keeper(&plain(), &reference).unwrap();

    // DFFR_N1 itself, a third wide device and a moved net are each refused
    assert!(has_wider_keeper(&plain(), &plain()).unwrap_err().contains("XMK_PB"));
    let mut third = reference.clone();
    third.devices.iter_mut().find(|device| device.name == "XMK_PR").unwrap().m = 2.0;
    assert!(has_wider_keeper(&plain(), &third).unwrap_err().contains("XMK_PR"));
    let mut moved = reference.clone();
    moved.devices.iter_mut().find(|device| device.name == "XMK_PC").unwrap().source = "VDD".to_string();
    assert!(has_wider_keeper(&plain(), &moved).unwrap_err().contains("XMK_PC"));
}

#[test]
fn every_schematic_works_at_tt_and_ss() {
    let kit = Kit::find(std::env::var("PDK_ROOT").ok().as_deref()).unwrap();
    let mut schematics = vec![
        (root().join("cells/DFFR_N1.spice"), "DFFR_N1"),
        (root().join("tests/cases/dffr/DFFR_N1_keeper.spice"), "DFFR_N1"),
    ];
    schematics.extend(candidates().into_iter().map(|path| (path, "DFFR_S1")));
    let mut runs = Vec::new();
    for corner in read_corners(&root().join("signoff/elstak.limits.toml")).unwrap() {
        let header = corner.header(&kit);
        for (path, name) in &schematics {
            let subckt = flipflop::read(path, name).unwrap();
            let stem = path.file_stem().unwrap().to_string_lossy();
            let folder = root().join("build/char/tests/function").join(format!("{stem}.{}", corner.name));
            let job = Job { folder, deck: flipflop::function_deck(&header, &subckt, corner.vdd), spiceinit: kit.spiceinit() };
            runs.push((job, subckt, corner.vdd));
        }
    }
    let jobs: Vec<Job> = runs.iter().map(|(job, _, _)| job.clone()).collect();
    pool::run(&jobs, pool::cores(), "ngspice").unwrap();
    let mut failed = Vec::new();
    for (job, subckt, vdd) in &runs {
        if let Err(error) = flipflop::judge_run(&job.folder, *vdd, &subckt.name) {
            failed.push(format!("{}: {error}", job.folder.display()));
        }
    }
    assert!(failed.is_empty(), "{}", failed.join("\n"));
}

#[test]
fn the_function_bench_fails_a_latch_a_falling_edge_and_a_reset_that_waits_for_the_clock() {
    let kit = Kit::find(std::env::var("PDK_ROOT").ok().as_deref()).unwrap();
    let corner = read_corners(&root().join("signoff/elstak.limits.toml")).unwrap().into_iter().next().unwrap();
    let header = corner.header(&kit);
    // each broken circuit and the sample that shows its fault first
    let broken = [
        ("broken_latch", "BROKEN_LATCH", "Q held over the falling edge at 10 ns"),
        ("broken_falling_edge", "BROKEN_FALLING_EDGE", "Q held over the falling edge at 20 ns"),
        ("broken_reset_clock_high", "BROKEN_RESET_CLOCK_HIGH", "RN low at 36 ns clears Q with CLK high"),
    ];
    let mut runs = Vec::new();
    for (file, name, _) in broken {
        let subckt = flipflop::read(&root().join(format!("tests/cases/dffr/{file}.spice")), name).unwrap();
        let folder = root().join("build/char/tests/broken").join(format!("{file}.{}", corner.name));
        runs.push(Job { folder, deck: flipflop::function_deck(&header, &subckt, corner.vdd), spiceinit: kit.spiceinit() });
    }
    pool::run(&runs, pool::cores(), "ngspice").unwrap();
    for ((_, name, miss), job) in broken.iter().zip(&runs) {
        let error = flipflop::judge_run(&job.folder, corner.vdd, name).expect_err(&format!("{name} passes the function bench"));
        println!("{error}");
        assert!(error.to_string().contains(miss), "{name}: {error}");
    }
}
