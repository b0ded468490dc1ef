// Flip-flop characterisation on broken inputs: each fails with a clear error

use std::path::{Path, PathBuf};

use elstak_char::corner::{read_corners, Kit};
use elstak_char::flipflop;
use elstak_char::history::Context;
use elstak_char::sequential::constraint_point;
use elstak_char::{characterise, Options};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

#[test]
fn a_flip_flop_whose_d_is_tied_never_captures_and_fails() {
    // DFFR_N1's master input with its D gates on VSS: Q can never be set
    let text = std::fs::read_to_string(root().join("cells/DFFR_N1.spice")).unwrap();
    let tied = text.replace("XMI_PD MP1 D VDD", "XMI_PD MP1 VSS VDD").replace("XMI_ND MN1 D MN2", "XMI_ND MN1 VSS MN2");
    assert_ne!(tied, text);
    let subckt = flipflop::parse(&tied, "DFFR_N1", "tied").unwrap();
    let kit = Kit::find(std::env::var("PDK_ROOT").ok().as_deref()).unwrap();
    let corner = read_corners(&root().join("signoff/elstak.limits.toml")).unwrap().into_iter().next().unwrap();
    let header = corner.header(&kit);
    let spiceinit = kit.spiceinit();
    let context = Context {
        header: &header,
        spiceinit: &spiceinit,
        ngspice: "ngspice",
        vdd: corner.vdd,
        folder: root().join("build/char/tests/d_tied"),
        subckt: &subckt,
    };
    let error = constraint_point(&context, 0.02e-9, 0.02e-9).unwrap_err().to_string();
    println!("{error}");
    assert!(error.contains("Q does not switch at the clock edge with ample margin"), "{error}");
}

#[test]
fn a_missing_flip_flop_netlist_fails_and_leaves_no_liberty() {
    let extracted = root().join("build/char/tests/no_dffr/extracted");
    let _ = std::fs::remove_dir_all(&extracted);
    std::fs::create_dir_all(&extracted).unwrap();
    for entry in std::fs::read_dir(root().join("build/extracted")).unwrap() {
        let path = entry.unwrap().path();
        if path.file_name().is_some_and(|name| name != "DFFR_S1.spice") {
            std::fs::copy(&path, extracted.join(path.file_name().unwrap())).unwrap();
        }
    }
    let out = root().join("build/char/tests/no_dffr/out");
    let _ = std::fs::remove_dir_all(&out);
    std::fs::create_dir_all(out.join("lib")).unwrap();
    std::fs::write(out.join("lib/elstak_typ_3p30V_25C.lib"), "library (stale) {\n}\n").unwrap();
    let options = Options {
        extracted,
        limits: root().join("signoff/elstak.limits.toml"),
        out: out.clone(),
        workers: 2,
        ngspice: "ngspice".to_string(),
        pdk_root: std::env::var("PDK_ROOT").ok(),
        cells: Vec::new(),
        corner: None,
    };
    let error = characterise(&options).unwrap_err().to_string();
    assert!(error.contains("DFFR_S1.spice"), "{error}");
    assert_eq!(std::fs::read_dir(out.join("lib")).unwrap().count(), 0, "a Liberty file is left");
}
