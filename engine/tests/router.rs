// Router cases

use std::path::{Path, PathBuf};

use elstak_layout::extract;
use elstak_layout::geom::{Nm, Rect};
use elstak_layout::layout::{Cell, CellClass, PinUse};
use elstak_layout::route::{route, route_pins};
use elstak_layout::tech::*;
use elstak_layout::template::*;

#[derive(Debug, Default)]
struct Case {
    cell: Option<Cell>,
    nets: Vec<String>,
    keep: Vec<String>,
    unrouted: Option<Vec<String>>,
    metal2: Vec<String>,
    below: Vec<(String, Nm)>,
    vias: Vec<(String, i64, i64)>,
}

fn nm(word: &str, path: &Path) -> Nm {
    let value: f64 = word.parse().unwrap_or_else(|_| panic!("{}: '{word}' is not a number of um", path.display()));
    (value * 1000.0).round() as Nm
}

fn whole(word: &str, path: &Path) -> i64 {
    word.parse().unwrap_or_else(|_| panic!("{}: '{word}' is not a whole number", path.display()))
}

fn read(path: &Path) -> Case {
    let text = std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let mut case = Case::default();
    for line in text.lines().map(str::trim).filter(|line| !line.is_empty() && !line.starts_with('#')) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let framed = case.cell.is_some();
        match words.as_slice() {
            ["sites", count] => case.cell = Some(Cell::frame("CASE", whole(count, path), CellClass::Core)),
            ["pad", net, column, track] if framed => {
                let pad = Rect::centred(column_x(whole(column, path)), track_y(whole(track, path)), METAL1_WIDTH, 620);
                case.cell.as_mut().unwrap().add_metal(net, pad);
            }
            [kind @ ("rect" | "metal2"), net, x0, y0, x1, y1] if framed => {
                let rect = Rect::new(nm(x0, path), nm(y0, path), nm(x1, path), nm(y1, path));
                let layer = if *kind == "rect" { METAL1 } else { METAL2 };
                case.cell.as_mut().unwrap().add_net(layer, net, rect);
            }
            ["gatecontact", x, y] if framed => {
                let (x, y) = (nm(x, path), nm(y, path));
                let cell = case.cell.as_mut().unwrap();
                cell.add(GATPOLY, Rect::centred(x, y, GATE_LENGTH, 300));
                cell.add(CONT, Rect::centred(x, y, CONT_SIZE, CONT_SIZE));
            }
            ["route", nets @ ..] if !nets.is_empty() => case.nets = nets.iter().map(|net| net.to_string()).collect(),
            ["keep", pins @ ..] if !pins.is_empty() => case.keep = pins.iter().map(|pin| pin.to_string()).collect(),
            ["expect", "routed"] => case.unrouted = Some(Vec::new()),
            ["expect", "unrouted", nets @ ..] if !nets.is_empty() => {
                case.unrouted = Some(nets.iter().map(|net| net.to_string()).collect())
            }
            ["expect", "metal2", net] => case.metal2.push(net.to_string()),
            ["expect", "below", net, y] => case.below.push((net.to_string(), nm(y, path))),
            ["expect", "via", net, column, track] => case.vias.push((net.to_string(), whole(column, path), whole(track, path))),
            _ => panic!("{}: cannot read '{line}'", path.display()),
        }
    }
    assert!(
        case.cell.is_some() && !case.nets.is_empty() && case.unrouted.is_some(),
        "{}: a case needs sites, route and expect",
        path.display()
    );
    case
}

/// Space between two shapes of different nets on one layer, from the kit's rules.
fn space(layer: Layer, a: &Rect, b: &Rect) -> Nm {
    if layer == METAL1 {
        metal1_space(a, b)
    } else if layer == METAL2 {
        METAL2_SPACE
    } else {
        VIA1_SPACE
    }
}

/// The gap between two shapes that face each other across one axis, or None where they
/// meet or stand diagonally apart.
fn gap(a: &Rect, b: &Rect) -> Option<Rect> {
    let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    if x0 < x1 && y1 < y0 {
        Some(Rect::new(x0, y1, x1, y0))
    } else if y0 < y1 && x1 < x0 {
        Some(Rect::new(x1, y0, x0, y1))
    } else {
        None
    }
}

/// Checks drawn shapes on their own: the nets that they form, the space between different
/// nets and between pieces of one net that leave a notch, and, for the shapes from
/// `first_routed` on, the Metal2 area, the cover of each Via1 and the margin to the sides.
fn check_drawn(name: &str, cell: &Cell, wanted: &extract::Terminals, first_routed: usize) {
    extract::compare(cell, wanted).unwrap_or_else(|error| panic!("{name}: {error}"));
    let nets = extract::nets(cell);
    for (a, first) in cell.shapes.iter().enumerate() {
        for (b, second) in cell.shapes.iter().enumerate().skip(a + 1) {
            if first.layer != second.layer || nets[a].is_none() || first.rect.joins(&second.rect) {
                continue;
            }
            let rule = space(first.layer, &first.rect, &second.rect);
            if !first.rect.closer_than(&second.rect, rule) {
                continue;
            }
            // one net may come closer only where a third shape of it fills the gap
            let filled = nets[a] == nets[b]
                && gap(&first.rect, &second.rect).is_some_and(|hole| cell.on(first.layer).any(|shape| shape.rect.contains(&hole)));
            assert!(filled, "{name}: {first:?} and {second:?} closer than {rule} nm");
        }
    }
    for shape in &cell.shapes[first_routed..] {
        let inside = shape.rect.x0 >= METAL1_SPACE / 2 && shape.rect.x1 <= cell.width() - METAL1_SPACE / 2;
        assert!(inside, "{name}: {shape:?} too near a side");
        if shape.layer == METAL2 {
            assert!(shape.rect.area() >= METAL2_AREA, "{name}: {shape:?} under the Metal2 area");
        }
        if shape.layer == VIA1 {
            for layer in [METAL1, METAL2] {
                assert!(cell.on(layer).any(|cover| cover.rect.contains(&shape.rect)), "{name}: {shape:?} without {}", layer.name);
            }
        }
    }
}

/// Checks that each of `pins` holds an access point that the drawn cell keeps.
fn check_access(name: &str, cell: &Cell, pins: &[&str]) {
    assert_eq!(cell.access.len(), pins.len(), "{name}: access points {:?}", cell.access);
    for (pin, point) in pins.iter().zip(&cell.access) {
        assert_eq!(point.net, *pin, "{name}: access points {:?}", cell.access);
        assert!(point.kept_in(cell), "{name}: the access point {point:?} of {pin} is not kept");
    }
}

fn cases() -> Vec<PathBuf> {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("../tests/cases/router");
    let mut paths: Vec<PathBuf> = std::fs::read_dir(&folder)
        .unwrap_or_else(|error| panic!("{}: {error}", folder.display()))
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "route"))
        .collect();
    paths.sort();
    paths
}

#[test]
fn every_case_routes_as_expected() {
    let paths = cases();
    assert!(paths.len() >= 6, "only {} router cases found", paths.len());
    for path in paths {
        let name = path.file_stem().unwrap().to_string_lossy().into_owned();
        println!("router case {name}");
        let case = read(&path);
        let mut cell = case.cell.unwrap();
        let wanted = extract::terminals(&cell);
        let given = cell.shapes.len();
        let nets: Vec<&str> = case.nets.iter().map(String::as_str).collect();
        let keep: Vec<&str> = case.keep.iter().map(String::as_str).collect();
        let result = if keep.is_empty() { route(&mut cell, &nets) } else { route_pins(&mut cell, &nets, &keep) };
        let unrouted = case.unrouted.unwrap();

        if !unrouted.is_empty() {
            let error = result.expect_err(&format!("{name}: routed, but {unrouted:?} should fail")).to_string();
            assert!(error.ends_with(&format!("unrouted nets {}", unrouted.join(", "))), "{name}: {error}");
            assert_eq!(cell.shapes.len(), given, "{name}: a failed routing drew shapes");
            continue;
        }
        result.unwrap_or_else(|error| panic!("{name}: {error}"));
        check_drawn(&name, &cell, &wanted, given);
        check_access(&name, &cell, &keep);
        for net in &case.metal2 {
            let climbs = cell.shapes[given..].iter().any(|shape| shape.layer == METAL2 && shape.net.as_deref() == Some(net));
            assert!(climbs, "{name}: {net} has no Metal2");
        }
        for (net, column, track) in &case.vias {
            let centre = (column_x(*column), track_y(*track));
            let found = cell.shapes[given..].iter().any(|shape| shape.layer == VIA1 && shape.net.as_deref() == Some(net) && shape.rect.centre() == centre);
            let placed: Vec<(Nm, Nm)> = cell.shapes[given..].iter().filter(|shape| shape.layer == VIA1 && shape.net.as_deref() == Some(net)).map(|shape| shape.rect.centre()).collect();
            assert!(found, "{name}: no Via1 of {net} at column {column}, track {track}; its Via1 stand at {placed:?} nm");
        }
        for (net, y) in &case.below {
            for shape in cell.shapes[given..].iter().filter(|shape| shape.net.as_deref() == Some(net)) {
                assert!(shape.rect.y1 <= *y, "{name}: {shape:?} of {net} reaches above {y} nm");
            }
        }
    }
}

#[test]
fn every_library_cell_and_probe_passes_the_same_checks() {
    let mut cells = elstak_layout::cells::library().unwrap();
    for probe in ["CINV", "TGMUX"] {
        cells.push(elstak_layout::cells::draw(probe, 1, None, 0).unwrap());
    }
    for cell in cells {
        println!("cell {}", cell.name);
        let wanted = extract::terminals(&cell);
        check_drawn(&cell.name, &cell, &wanted, cell.shapes.len());
        let pins: Vec<&str> = cell.pins.iter().filter(|pin| pin.pin_use == PinUse::Signal).map(|pin| pin.name.as_str()).collect();
        let mut kept: Vec<&str> = cell.access.iter().map(|point| point.net.as_str()).collect();
        kept.sort();
        let mut wanted_pins = pins.clone();
        wanted_pins.sort();
        assert_eq!(kept, wanted_pins, "{}: access points {:?}", cell.name, cell.access);
        for point in &cell.access {
            assert!(point.kept_in(&cell), "{}: the access point {point:?} is not kept", cell.name);
            println!("  {} column {} track {}", point.net, point.column, point.track);
        }
    }
}

#[test]
fn a_notch_in_one_net_is_caught() {
    let mut cell = Cell::frame("NOTCH", 6, CellClass::Core);
    cell.add_metal("A", Rect::new(760, 1600, 1760, 1760));
    let wanted = extract::terminals(&cell);
    let given = cell.shapes.len();
    cell.add_metal("A", Rect::new(760, 1600, 920, 2500));
    cell.add_metal("A", Rect::new(1600, 1600, 1760, 2500));
    check_drawn("open U", &cell, &wanted, given);
    // a third arm 0.17 um from the first
    cell.add_metal("A", Rect::new(1090, 1600, 1250, 2500));
    let caught = std::panic::catch_unwind(|| check_drawn("narrow U", &cell, &wanted, given));
    assert!(caught.is_err());
}

#[test]
fn a_case_that_cannot_be_read_fails() {
    for (name, text) in [("garbled", "sites 6\npad A two 4\nroute A\nexpect routed\n"), ("no_expect", "sites 6\npad A 2 4\nroute A\n")] {
        let path = std::env::temp_dir().join(format!("elstak-{name}-{}.route", std::process::id()));
        std::fs::write(&path, text).unwrap();
        let outcome = std::panic::catch_unwind(|| read(&path));
        std::fs::remove_file(&path).unwrap();
        assert!(outcome.is_err(), "{name} was read");
    }
    assert!(std::panic::catch_unwind(|| read(Path::new("tests/cases/router/missing.route"))).is_err());
}
