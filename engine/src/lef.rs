// LEF writer

use std::path::Path;

use lef21::*;
use rust_decimal::Decimal;

use crate::geom::{Nm, Rect};
use crate::layout::{Cell, CellClass, Direction, PinUse};
use crate::template::*;
use crate::Error;

fn micron(value: Nm) -> Decimal {
    Decimal::new(value, 3).normalize()
}

fn point(x: Nm, y: Nm) -> LefPoint {
    LefPoint::new(micron(x), micron(y))
}

fn metal1(rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: "Metal1".to_string(),
        geometries: rects
            .iter()
            .map(|rect| LefGeometry::Shape(LefShape::Rect(point(rect.x0, rect.y0), point(rect.x1, rect.y1))))
            .collect(),
        ..Default::default()
    }
}

fn header() -> LefLibrary {
    LefLibrary {
        version: Some(Decimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..Default::default()
    }
}

/// The abstract of one cell: size, site, pins on Metal1 and every other Metal1 shape as OBS.
pub fn abstract_view(cell: &Cell) -> LefLibrary {
    let class = match cell.class {
        CellClass::Core => None,
        CellClass::TieHigh => Some(LefCoreClassType::TieHigh),
        CellClass::WellTap => Some(LefCoreClassType::WellTap),
        CellClass::Spacer => Some(LefCoreClassType::Spacer),
    };
    let pins = cell
        .pins
        .iter()
        .map(|pin| LefPin {
            name: pin.name.clone(),
            direction: Some(match pin.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match pin.pin_use {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            }),
            shape: (pin.pin_use != PinUse::Signal).then_some(LefPinShape::Abutment),
            ports: vec![LefPort { class: None, layers: vec![metal1(&cell.metal(&pin.name))] }],
            ..Default::default()
        })
        .collect();
    let obstructions: Vec<Rect> = cell.inner_nets().iter().flat_map(|net| cell.metal(net)).collect();

    let mut view = LefMacro::new(cell.name.clone());
    view.class = Some(LefMacroClass::Core { tp: class });
    view.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: Some(point(0, 0)), orient: None });
    view.origin = Some(point(0, 0));
    view.size = Some((micron(cell.width()), micron(ROW_HEIGHT)));
    view.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    view.site = Some(SITE_NAME.to_string());
    view.pins = pins;
    if !obstructions.is_empty() {
        view.obs = vec![metal1(&obstructions)];
    }

    let mut library = header();
    library.macros.push(view);
    library
}

/// The site that every row cell stands on.
pub fn site() -> LefLibrary {
    let mut library = header();
    library.sites.push(LefSite {
        name: SITE_NAME.to_string(),
        class: LefSiteClass::Core,
        size: (micron(SITE_WIDTH), micron(ROW_HEIGHT)),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: None,
    });
    library
}

/// LEF text of a library. lef21 writes `MACRO name ;`, `SITE name ;`, `END name ;` after a
/// site and `CLASS CORE;`, all of which the Si2 parser in OpenROAD refuses, so those lines are
/// rewritten to the reference syntax.
pub fn text(library: &LefLibrary) -> Result<String, Error> {
    let written = library.to_string().map_err(|error| Error::new(format!("LEF writer: {error:?}")))?;
    let mut fixed = String::with_capacity(written.len());
    let mut in_site = false;
    for line in written.lines() {
        let trimmed = line.trim_end();
        let indent = &trimmed[..trimmed.len() - trimmed.trim_start().len()];
        let words: Vec<&str> = trimmed.split_whitespace().collect();
        let repaired = match words.as_slice() {
            ["MACRO", name, ";"] => format!("MACRO {name}"),
            ["SITE", name, ";"] if indent.is_empty() => {
                in_site = true;
                format!("SITE {name}")
            }
            ["END", name, ";"] if in_site => {
                in_site = false;
                format!("END {name}")
            }
            ["CLASS", class] if class.ends_with(';') => format!("{indent}CLASS {} ;", class.trim_end_matches(';')),
            _ => trimmed.to_string(),
        };
        fixed.push_str(&repaired);
        fixed.push('\n');
    }
    Ok(fixed)
}

pub fn write(library: &LefLibrary, path: &Path) -> Result<(), Error> {
    let contents = text(library)?;
    std::fs::write(path, contents).map_err(|error| Error::new(format!("{}: {error}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn site_is_one_column_by_one_row() {
        let written = text(&site()).unwrap();
        assert!(written.contains("\nSITE ElstakSite\n"), "{written}");
        assert!(written.contains("CLASS CORE ;"), "{written}");
        assert!(written.contains("SIZE 0.42 BY 5.04"), "{written}");
        assert!(written.contains("\nEND ElstakSite\n"), "{written}");
    }

    #[test]
    fn macro_header_has_no_semicolon_and_reads_back() {
        let cell = crate::cells::draw("INV", 1, None, 0).unwrap();
        let written = text(&abstract_view(&cell)).unwrap();
        assert!(written.contains("\nMACRO INV_S1\n"), "{written}");
        let path = std::env::temp_dir().join(format!("elstak-lef-{}.lef", std::process::id()));
        std::fs::write(&path, &written).unwrap();
        let read = LefLibrary::open(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        assert_eq!(read.macros[0].name, "INV_S1");
        assert_eq!(read.macros[0].pins.len(), 4);
    }

    #[test]
    fn inner_nets_become_obstructions() {
        let cell = crate::cells::draw("TIEHI", 1, None, 0).unwrap();
        let view = abstract_view(&cell);
        let names: Vec<&str> = view.macros[0].pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["Y", "VDD", "VSS"]);
        assert_eq!(view.macros[0].obs[0].geometries.len(), cell.metal("TN").len());
    }
}
