// The characteriser fails, never writes a zero, where ngspice or its input fails

use std::path::{Path, PathBuf};

use elstak_char::{characterise, Options};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

fn options(name: &str, extracted: &str, ngspice: &str) -> Options {
    let out = root().join("build/char/tests").join(name);
    let _ = std::fs::remove_dir_all(&out);
    Options {
        extracted: root().join(extracted),
        limits: root().join("signoff/elstak.limits.toml"),
        out,
        workers: 2,
        ngspice: ngspice.to_string(),
        pdk_root: std::env::var("PDK_ROOT").ok(),
        cells: Vec::new(),
        corner: None,
    }
}

/// A Liberty file of an earlier run, which a failed run must remove.
fn stale(options: &Options) {
    let folder = options.out.join("lib");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("elstak_typ_3p30V_25C.lib"), "library (stale) {\n}\n").unwrap();
}

fn no_liberty_in(options: &Options) {
    let found = std::fs::read_dir(options.out.join("lib")).map(|entries| entries.count()).unwrap_or(0);
    assert_eq!(found, 0, "{} holds Liberty after a failed run", options.out.display());
}

#[test]
fn a_missing_netlist_fails() {
    let options = options("missing_netlist", "build/no_such_folder", "ngspice");
    let error = characterise(&options).unwrap_err().to_string();
    assert!(error.contains("INV_S1.spice"), "{error}");
    no_liberty_in(&options);
}

#[test]
fn ngspice_missing_from_path_fails() {
    let options = options("no_ngspice", "build/extracted", "nonexistent-ngspice");
    stale(&options);
    let error = characterise(&options).unwrap_err().to_string();
    assert!(error.contains("cannot run nonexistent-ngspice"), "{error}");
    no_liberty_in(&options);
}

#[test]
fn a_run_that_writes_nothing_fails() {
    let options = options("silent_ngspice", "build/extracted", "true");
    stale(&options);
    let error = characterise(&options).unwrap_err().to_string();
    assert!(error.contains(".txt"), "{error}");
    no_liberty_in(&options);
}

#[test]
fn a_garbled_waveform_fails() {
    let script = root().join("tests/cases/char/garbled_ngspice.sh");
    let options = options("garbled_ngspice", "build/extracted", &script.display().to_string());
    let error = characterise(&options).unwrap_err().to_string();
    assert!(error.contains("'3.3x' is not a number"), "{error}");
    no_liberty_in(&options);
}
