// elstak command line

use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("elstak-cli-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn files_under(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for entry in std::fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            found.extend(files_under(&path));
        } else {
            found.push(path);
        }
    }
    found
}

/// Runs elstak with `args` into a fresh folder; returns success, standard error and the files written.
fn elstak(name: &str, args: &[&str]) -> (bool, String, Vec<PathBuf>) {
    let out = scratch(name);
    let output = Command::new(env!("CARGO_BIN_EXE_elstak"))
        .args(args)
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    let files = files_under(&out);
    std::fs::remove_dir_all(&out).unwrap();
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned(), files)
}

fn assert_refused(name: &str, args: &[&str], names: &str) {
    let (ok, stderr, files) = elstak(name, args);
    assert!(!ok, "{args:?} was accepted");
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains(names), "{args:?}: {stderr} does not name {names}");
    assert!(files.is_empty(), "{args:?} wrote {files:?}");
}

#[test]
fn library_writes_every_cell_and_the_site() {
    let (ok, stderr, files) = elstak("library", &["library"]);
    assert!(ok, "{stderr}");
    let mut names: Vec<String> = files.iter().map(|path| path.file_name().unwrap().to_string_lossy().into_owned()).collect();
    names.sort();
    let expected = [
        "DFFR_N1.gds", "DFFR_N1.lef", "DFFR_S1.gds", "DFFR_S1.lef", "FILL.gds", "FILL.lef", "INV_S1.gds", "INV_S1.lef",
        "NAND2_S1.gds", "NAND2_S1.lef", "TAP.gds", "TAP.lef", "TIEHI.gds", "TIEHI.lef", "site.lef",
    ];
    assert_eq!(names, expected);
}

#[test]
fn one_cell_at_its_only_drive() {
    let (ok, stderr, files) = elstak("inv1", &["cell", "INV", "--drive", "1", "--stack", "on", "--spacing", "0"]);
    assert!(ok, "{stderr}");
    assert_eq!(files.len(), 2);
    assert!(files.iter().any(|path| path.ends_with("gds/INV_S1.gds")));
}

#[test]
fn both_flip_flops_are_drawn_by_their_stack_setting() {
    for (stack, name) in [("off", "DFFR_N1"), ("on", "DFFR_S1")] {
        let (ok, stderr, files) = elstak(&format!("dffr_{stack}"), &["cell", "DFFR", "--stack", stack]);
        assert!(ok, "{stderr}");
        assert!(files.iter().any(|path| path.ends_with(format!("gds/{name}.gds"))), "{files:?}");
    }
    assert_refused("dffr_drive", &["cell", "DFFR", "--drive", "2"], "drive 2");
    assert_refused("dffr_spacing", &["cell", "DFFR", "--spacing", "0.1"], "spacing 0.1");
}

#[test]
fn split_gate_probe_is_drawn_alone() {
    let (ok, stderr, files) = elstak("cinv", &["cell", "CINV"]);
    assert!(ok, "{stderr}");
    assert!(files.iter().any(|path| path.ends_with("lef/CINV_S1.lef")));
}

#[test]
fn unknown_cell_is_refused() {
    assert_refused("unknown", &["cell", "XOR9"], "'XOR9'");
}

#[test]
fn drive_just_past_the_largest_is_refused() {
    assert_refused("drive2", &["cell", "INV", "--drive", "2"], "drive 2");
}

#[test]
fn unparsable_drive_is_refused() {
    assert_refused("drive_text", &["cell", "INV", "--drive", "two"], "'two'");
}

#[test]
fn negative_spacing_is_refused() {
    assert_refused("spacing_negative", &["cell", "INV", "--spacing", "-0.001"], "'-0.001'");
}

#[test]
fn unparsable_spacing_is_refused() {
    assert_refused("spacing_text", &["cell", "INV", "--spacing", "wide"], "'wide'");
    assert_refused("spacing_nan", &["cell", "INV", "--spacing", "NaN"], "'NaN'");
}

#[test]
fn spacing_without_a_variant_is_refused() {
    assert_refused("spacing_wide", &["cell", "INV", "--spacing", "1"], "spacing 1");
}

#[test]
fn other_kit_is_refused() {
    assert_refused("kit_cell", &["cell", "INV", "--kit", "nokit"], "'nokit'");
    assert_refused("kit_library", &["library", "--kit", "nokit"], "'nokit'");
}

#[test]
fn stack_setting_is_checked() {
    assert_refused("stack_word", &["cell", "INV", "--stack", "maybe"], "'maybe'");
    assert_refused("stack_off", &["cell", "INV", "--stack", "off"], "stack off");
}

#[test]
fn missing_value_is_refused() {
    let (ok, stderr, files) = elstak("missing", &["cell", "INV", "--drive"]);
    assert!(!ok && files.is_empty(), "{stderr}");
}

#[test]
fn characterising_options_are_checked() {
    assert_refused("char_jobs", &["char", "--jobs", "0"], "jobs '0'");
    assert_refused("char_option", &["char", "--seed", "1"], "'--seed'");
    assert_refused("char_cell_value", &["char", "--cell"], "--cell needs a value");
    let limits = Path::new(env!("CARGO_MANIFEST_DIR")).join("../signoff/elstak.limits.toml");
    let limits = limits.to_str().unwrap();
    assert_refused("char_cell", &["char", "--limits", limits, "--cell", "INV_S1", "--cell", "NOSUCH"], "unknown cell 'NOSUCH'");
    assert_refused("char_corner", &["char", "--limits", limits, "--cell", "DFFR_N1", "--corner", "nocorner"], "unknown corner 'nocorner'");
    assert_refused("specify_lib", &["specify", "--lib", "/nonexistent/nokit.lib"], "/nonexistent/nokit.lib");
    assert_refused("datasheet_lib", &["datasheet", "--lib", "/nonexistent/nokit.lib"], "/nonexistent/nokit.lib");
}
