// One cell or one corner at a time

use std::path::{Path, PathBuf};

use elstak_char::{characterise, liberty, Options};

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).parent().unwrap().to_path_buf()
}

fn options(name: &str, cells: &[&str], corner: Option<&str>) -> Options {
    let out = root().join("build/char/tests/partial").join(name);
    let _ = std::fs::remove_dir_all(&out);
    Options {
        extracted: root().join("build/extracted"),
        limits: root().join("signoff/elstak.limits.toml"),
        out,
        workers: 2,
        ngspice: "ngspice".to_string(),
        pdk_root: std::env::var("PDK_ROOT").ok(),
        cells: cells.iter().map(|cell| cell.to_string()).collect(),
        corner: corner.map(str::to_string),
    }
}

#[test]
fn one_cell_at_one_corner_writes_its_liberty_apart_from_the_library() {
    let options = options("inv_tt", &["INV_S1"], Some("tt"));
    println!("characterising INV_S1 at tt into {}", options.out.display());
    let written = characterise(&options).unwrap_or_else(|error| panic!("{error}"));

    // one file, under partial/, with INV_S1 alone
    let paths: Vec<&PathBuf> = written.iter().map(|(path, _)| path).collect();
    assert_eq!(paths, vec![&options.out.join("partial/elstak_typ_3p30V_25C.lib")]);
    assert!(!options.out.join("lib").exists(), "a partial run wrote into lib/");
    let text = std::fs::read_to_string(paths[0]).unwrap();
    let library = liberty::read(&text).unwrap_or_else(|error| panic!("{error}"));
    let cells: Vec<&str> = library.all("cell").map(|cell| cell.args[0].as_str()).collect();
    assert_eq!(cells, vec!["INV_S1"]);
    println!("wrote {} with {cells:?}", paths[0].display());
}

#[test]
fn an_unknown_cell_or_corner_fails_with_one_line_and_writes_nothing() {
    for (name, cells, corner, expected) in [
        ("no_cell", vec!["INV_S1", "NOSUCH"], None, "unknown cell 'NOSUCH'; known: "),
        ("no_corner", vec!["DFFR_N1"], Some("nocorner"), "unknown corner 'nocorner'; known: tt, ss"),
        ("lowercase", vec!["dffr_n1"], Some("tt"), "unknown cell 'dffr_n1'"),
    ] {
        let options = options(name, &cells, corner);
        let error = characterise(&options).unwrap_err().to_string();
        println!("{name}: {error}");
        assert!(error.starts_with(expected), "{name}: {error}");
        assert_eq!(error.lines().count(), 1, "{name}: {error}");
        assert!(!options.out.exists(), "{name}: {} was written", options.out.display());
    }
}

#[test]
fn a_partial_run_names_its_own_folder() {
    assert_eq!(options("folder_all", &[], None).liberty_folder(), root().join("build/char/tests/partial/folder_all/lib"));
    assert_eq!(options("folder_cell", &["TIEHI"], None).liberty_folder(), root().join("build/char/tests/partial/folder_cell/partial"));
    assert_eq!(options("folder_corner", &[], Some("ss")).liberty_folder(), root().join("build/char/tests/partial/folder_corner/partial"));
}
