// Figures read from a Liberty file: input capacitance, FO4 delay, energy and leakage

use std::fmt::Write;

use elstak_layout::Error;

use crate::liberty::Group;
use crate::measure::{Grid, Table};

/// A table of a Liberty file in s, F and J, with its own index.
pub struct LibTable {
    pub grid: Grid,
    pub values: Table,
}

impl LibTable {
    pub fn at(&self, slew: f64, load: f64) -> Result<f64, Error> {
        self.values.at(&self.grid, slew, load)
    }
}

/// The library's units: seconds a time unit, farads a capacitance unit, watts a leakage unit.
pub struct Units {
    pub time: f64,
    pub cap: f64,
    pub leakage: f64,
}

fn scaled(text: &str, unit: &str) -> Result<f64, Error> {
    let text = text.trim().to_lowercase();
    let body = text.strip_suffix(unit).ok_or_else(|| Error::new(format!("unit '{text}' is not in {unit}")))?;
    let (digits, prefix) = body.split_at(body.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(body.len()));
    let factor = match prefix {
        "" => 1.0,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return Err(Error::new(format!("unit '{text}': unknown prefix"))),
    };
    let digits: f64 = if digits.is_empty() { Ok(1.0) } else { digits.parse() }.map_err(|_| Error::new(format!("unit '{text}' is unreadable")))?;
    Ok(digits * factor)
}

impl Units {
    pub fn of(library: &Group) -> Result<Units, Error> {
        let time = scaled(library.get("time_unit").ok_or_else(|| Error::new("the library has no time_unit"))?, "s")?;
        let leakage = scaled(library.get("leakage_power_unit").ok_or_else(|| Error::new("the library has no leakage_power_unit"))?, "w")?;
        let (_, load) = library
            .complex
            .iter()
            .find(|(key, _)| key == "capacitive_load_unit")
            .ok_or_else(|| Error::new("the library has no capacitive_load_unit"))?;
        let [count, unit] = load.as_slice() else { return Err(Error::new("capacitive_load_unit is unreadable")) };
        let count: f64 = count.parse().map_err(|_| Error::new("capacitive_load_unit is unreadable"))?;
        let cap = count * scaled(unit, "f")?;
        Ok(Units { time, cap, leakage })
    }
}

/// A table group of a timing or internal_power group. `energy` scales values by cap V^2.
pub fn lib_table(library: &Group, owner: &Group, kind: &str, energy: bool) -> Result<LibTable, Error> {
    let units = Units::of(library)?;
    let group = owner.all(kind).next().ok_or_else(|| Error::new(format!("no {kind} table")))?;
    let template_name = group.args.first().ok_or_else(|| Error::new(format!("{kind} names no template")))?;
    let template = library
        .groups
        .iter()
        .find(|found| found.kind.ends_with("_template") && found.args.first() == Some(template_name))
        .ok_or_else(|| Error::new(format!("{kind}: no template {template_name}")))?;
    let slew = template.get("variable_1");
    if !matches!(slew, Some("input_net_transition") | Some("input_transition_time")) || template.get("variable_2") != Some("total_output_net_capacitance") {
        return Err(Error::new(format!("template {template_name} is not over input transition and output load")));
    }
    let index = |name: &str| group.numbers(name).or_else(|_| template.numbers(name));
    let slews: Vec<f64> = index("index_1")?.iter().map(|value| value * units.time).collect();
    let loads: Vec<f64> = index("index_2")?.iter().map(|value| value * units.cap).collect();
    let scale = if energy { units.cap } else { units.time };
    let values: Vec<f64> = group.numbers("values")?.iter().map(|value| value * scale).collect();
    if slews.is_empty() || loads.is_empty() || values.len() != slews.len() * loads.len() {
        return Err(Error::new(format!("{kind}: {} values for a {} by {} table", values.len(), slews.len(), loads.len())));
    }
    let rows = values.chunks(loads.len()).map(<[f64]>::to_vec).collect();
    Ok(LibTable { grid: Grid { slews, loads }, values: Table(rows) })
}

/// FO4 figures of one input, read from the tables: the output drives the capacitance of four
/// copies of that input, at the slews where each edge's input slew is the table's transition
/// of the edge before it. The tables' inputs are ramps, so a chain of real cells is slower on
/// its rising edges.
#[derive(Clone, Debug, PartialEq)]
pub struct Fo4 {
    pub related: String,
    pub load: f64,
    pub rise: f64,
    pub fall: f64,
    /// internal energy per output transition, the mean of the rising and falling ones
    pub energy: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellFigures {
    pub name: String,
    /// (pin, capacitance in F)
    pub inputs: Vec<(String, f64)>,
    pub fo4: Vec<Fo4>,
    /// mean leakage, W
    pub leakage: f64,
}

const ROUNDS: usize = 100;

/// The FO4 point of a negative or positive unate arc, by fixed-point iteration on the slews.
pub fn fo4(tables: &[LibTable; 6], negative: bool, load: f64, related: &str) -> Result<Fo4, Error> {
    let [cell_rise, rise_transition, cell_fall, fall_transition, rise_power, fall_power] = tables;
    let first = cell_rise.grid.slews[0];
    let (mut rise_slew, mut fall_slew) = (first, first);
    // the slews into the edges that make a rising and a falling output
    let inputs = |rise: f64, fall: f64| if negative { (fall, rise) } else { (rise, fall) };
    for _ in 0..ROUNDS {
        let (into_rise, into_fall) = inputs(rise_slew, fall_slew);
        let next_rise = rise_transition.at(into_rise, load)?;
        let next_fall = fall_transition.at(into_fall, load)?;
        let settled = (next_rise - rise_slew).abs() <= 1e-6 * rise_slew && (next_fall - fall_slew).abs() <= 1e-6 * fall_slew;
        rise_slew = next_rise;
        fall_slew = next_fall;
        if settled {
            let (into_rise, into_fall) = inputs(rise_slew, fall_slew);
            let energy = (rise_power.at(into_rise, load)? + fall_power.at(into_fall, load)?) / 2.0;
            return Ok(Fo4 {
                related: related.to_string(),
                load,
                rise: cell_rise.at(into_rise, load)?,
                fall: cell_fall.at(into_fall, load)?,
                energy,
            });
        }
    }
    Err(Error::new(format!("FO4 slews from {related} do not settle in {ROUNDS} rounds")))
}

/// The figures of one cell of a Liberty file.
pub fn cell_figures(library: &Group, name: &str) -> Result<CellFigures, Error> {
    let units = Units::of(library)?;
    let cell = library.named("cell", name).ok_or_else(|| Error::new(format!("the library has no cell {name}")))?;
    let place = |error: Error| Error::new(format!("{name}: {error}"));
    let mut inputs = Vec::new();
    for pin in cell.all("pin").filter(|pin| pin.get("direction") == Some("input")) {
        inputs.push((pin.args[0].clone(), pin.number("capacitance").map_err(place)? * units.cap));
    }
    let mut fo4s = Vec::new();
    for pin in cell.all("pin").filter(|pin| pin.get("direction") == Some("output")) {
        for timing in pin.all("timing") {
            let related = timing.get("related_pin").ok_or_else(|| place(Error::new("a timing group has no related_pin")))?;
            let power = pin
                .all("internal_power")
                .find(|group| group.get("related_pin") == Some(related))
                .ok_or_else(|| place(Error::new(format!("no internal_power from {related}"))))?;
            let tables = [
                lib_table(library, timing, "cell_rise", false).map_err(place)?,
                lib_table(library, timing, "rise_transition", false).map_err(place)?,
                lib_table(library, timing, "cell_fall", false).map_err(place)?,
                lib_table(library, timing, "fall_transition", false).map_err(place)?,
                lib_table(library, power, "rise_power", true).map_err(place)?,
                lib_table(library, power, "fall_power", true).map_err(place)?,
            ];
            let negative = match timing.get("timing_sense") {
                Some("negative_unate") => true,
                Some("positive_unate") => false,
                other => return Err(place(Error::new(format!("timing sense {other:?} has no FO4 chain")))),
            };
            let (_, cap) = inputs
                .iter()
                .find(|(input, _)| input == related)
                .ok_or_else(|| place(Error::new(format!("no input pin {related}"))))?;
            fo4s.push(fo4(&tables, negative, 4.0 * cap, related).map_err(place)?);
        }
    }
    let leakage = cell.number("cell_leakage_power").map_err(place)? * units.leakage;
    Ok(CellFigures { name: name.to_string(), inputs, fo4: fo4s, leakage })
}

/// A constraint table of a timing group, over data slew (index_1) and clock slew (index_2),
/// in s, read as a LibTable whose loads are the clock slews.
fn constraint_table(library: &Group, owner: &Group, kind: &str) -> Result<LibTable, Error> {
    let units = Units::of(library)?;
    let group = owner.all(kind).next().ok_or_else(|| Error::new(format!("no {kind} table")))?;
    let template_name = group.args.first().ok_or_else(|| Error::new(format!("{kind} names no template")))?;
    let template = library.groups.iter().find(|found| found.kind.ends_with("_template") && found.args.first() == Some(template_name));
    let index = |name: &str| group.numbers(name).or_else(|error| template.map_or(Err(error), |template| template.numbers(name)));
    let data: Vec<f64> = index("index_1")?.iter().map(|value| value * units.time).collect();
    let clock: Vec<f64> = index("index_2")?.iter().map(|value| value * units.time).collect();
    let values: Vec<f64> = group.numbers("values")?.iter().map(|value| value * units.time).collect();
    if data.is_empty() || clock.is_empty() || values.len() != data.len() * clock.len() {
        return Err(Error::new(format!("{kind}: {} values for a {} by {} table", values.len(), data.len(), clock.len())));
    }
    let rows = values.chunks(clock.len()).map(<[f64]>::to_vec).collect();
    Ok(LibTable { grid: Grid { slews: data, loads: clock }, values: Table(rows) })
}

/// Where the flip-flop figures are read: a 0.1 ns edge on every input.
pub const FLIP_FLOP_SLEW: f64 = 0.1e-9;

/// The datasheet figures of a flip-flop with clear, whose pins are named CLK, D, the clear
/// `clear` and Q: CLK's capacitance, CLK to Q into four D pins, setup and hold (the worse of
/// rising and falling D), the energy of a clock cycle that switches no output, and leakage.
#[derive(Clone, Debug, PartialEq)]
pub struct FlipFlopFigures {
    pub name: String,
    pub clock_capacitance: f64,
    pub rise: f64,
    pub fall: f64,
    pub setup: f64,
    pub hold: f64,
    pub clock_energy: f64,
    pub leakage: f64,
}

pub fn flip_flop_figures(library: &Group, name: &str) -> Result<FlipFlopFigures, Error> {
    let units = Units::of(library)?;
    let place = |error: Error| Error::new(format!("{name}: {error}"));
    let cell = library.named("cell", name).ok_or_else(|| Error::new(format!("the library has no cell {name}")))?;
    let pin = |pin: &str| cell.named("pin", pin).ok_or_else(|| place(Error::new(format!("no pin {pin}"))));
    let (clock, data, q) = (pin("CLK")?, pin("D")?, pin("Q")?);
    let timing = |owner: &Group, related: &str, kind: &str| -> Result<Group, Error> {
        owner
            .all("timing")
            .find(|timing| timing.get("related_pin") == Some(related) && timing.get("timing_type") == Some(kind))
            .cloned()
            .ok_or_else(|| place(Error::new(format!("no {kind} timing from {related}"))))
    };
    let load = 4.0 * data.number("capacitance").map_err(place)? * units.cap;
    let edge = timing(q, "CLK", "rising_edge")?;
    let delay = |kind: &str| lib_table(library, &edge, kind, false).and_then(|table| table.at(FLIP_FLOP_SLEW, load)).map_err(place);
    let worse = |kind: &str| -> Result<f64, Error> {
        let group = timing(data, "CLK", kind)?;
        let rise = constraint_table(library, &group, "rise_constraint").and_then(|table| table.at(FLIP_FLOP_SLEW, FLIP_FLOP_SLEW)).map_err(place)?;
        let fall = constraint_table(library, &group, "fall_constraint").and_then(|table| table.at(FLIP_FLOP_SLEW, FLIP_FLOP_SLEW)).map_err(place)?;
        Ok(rise.max(fall))
    };
    // the first internal power group of CLK: a scalar, or a table over the input's slew
    let power = clock.all("internal_power").next().ok_or_else(|| place(Error::new("CLK has no internal_power")))?;
    let energy = |kind: &str| -> Result<f64, Error> {
        let table = power.all(kind).next().ok_or_else(|| place(Error::new(format!("CLK has no {kind}"))))?;
        let values = table.numbers("values").map_err(place)?;
        let value = if values.len() == 1 {
            values[0]
        } else {
            let template = table.args.first().and_then(|name| library.groups.iter().find(|found| found.kind.ends_with("_template") && found.args.first() == Some(name)));
            let index = table.numbers("index_1").or_else(|error| template.map_or(Err(error), |template| template.numbers("index_1"))).map_err(place)?;
            let grid = Grid { slews: index.iter().map(|value| value * units.time).collect(), loads: vec![0.0, 1.0] };
            Table(values.iter().map(|value| vec![*value, *value]).collect()).at(&grid, FLIP_FLOP_SLEW, 0.5).map_err(place)?
        };
        Ok(value * units.cap)
    };
    Ok(FlipFlopFigures {
        name: name.to_string(),
        clock_capacitance: clock.number("capacitance").map_err(place)? * units.cap,
        rise: delay("cell_rise")?,
        fall: delay("cell_fall")?,
        setup: worse("setup_rising")?,
        hold: worse("hold_rising")?,
        clock_energy: energy("rise_power")? + energy("fall_power")?,
        leakage: cell.number("cell_leakage_power").map_err(place)? * units.leakage,
    })
}

/// The flip-flops' datasheet table: each at tt and ss beside the kit's flip-flop at its
/// typical corner.
pub fn flip_flop_datasheet(typical: &Group, slow: &Group, kit: &Group, pairs: &[(&str, &str)]) -> Result<String, Error> {
    let header = ["cell", "corner", "CLK fF", "CLK to Q rise ps", "CLK to Q fall ps", "setup ps", "hold ps", "clock energy fJ", "leakage pW"];
    let mut rows = vec![header.iter().map(|word| word.to_string()).collect::<Vec<_>>()];
    let mut add = |figures: &FlipFlopFigures, corner: &str| {
        rows.push(vec![
            figures.name.clone(),
            corner.to_string(),
            cells_of(Some(figures.clock_capacitance), 1e15, 1),
            cells_of(Some(figures.rise), 1e12, 0),
            cells_of(Some(figures.fall), 1e12, 0),
            cells_of(Some(figures.setup), 1e12, 0),
            cells_of(Some(figures.hold), 1e12, 0),
            cells_of(Some(figures.clock_energy), 1e15, 1),
            cells_of(Some(figures.leakage), 1e12, 1),
        ]);
    };
    for (own, theirs) in pairs {
        add(&flip_flop_figures(typical, own)?, "tt");
        add(&flip_flop_figures(slow, own)?, "ss");
        add(&flip_flop_figures(kit, theirs)?, "kit typ");
    }
    Ok(rst_table(&rows))
}

/// A reStructuredText simple table of rows, the first the header.
fn rst_table(rows: &[Vec<String>]) -> String {
    let widths: Vec<usize> = (0..rows[0].len()).map(|at| rows.iter().map(|row| row[at].len()).max().unwrap_or(0)).collect();
    let rule: String = widths.iter().map(|width| "=".repeat(*width)).collect::<Vec<_>>().join("  ");
    let mut text = format!("{rule}\n");
    for (at, row) in rows.iter().enumerate() {
        let line: Vec<String> = row.iter().zip(&widths).map(|(cell, width)| format!("{cell:<width$}")).collect();
        let _ = writeln!(text, "{}", line.join("  ").trim_end());
        if at == 0 {
            let _ = writeln!(text, "{rule}");
        }
    }
    let _ = writeln!(text, "{rule}");
    text
}

/// A figure with `decimals` decimals, or with three significant digits where it is below one.
fn cells_of(value: Option<f64>, scale: f64, decimals: usize) -> String {
    match value {
        None => "-".to_string(),
        Some(value) if (value * scale).abs() < 1.0 && value != 0.0 => {
            let digits = (2 - (value * scale).abs().log10().floor() as i32).max(0) as usize;
            format!("{:.digits$}", value * scale)
        }
        Some(value) => format!("{:.decimals$}", value * scale),
    }
}

/// The datasheet table in reStructuredText: each cell at tt and ss beside the kit's cell at
/// its typical corner. `pairs` are (own cell, kit cell).
pub fn datasheet(typical: &Group, slow: &Group, kit: &Group, pairs: &[(&str, &str)], source: &str) -> Result<String, Error> {
    let mut rows = Vec::new();
    let header = ["cell", "corner", "pin", "input fF", "FO4 rise ps", "FO4 fall ps", "energy fJ", "leakage pW"];
    rows.push(header.iter().map(|word| word.to_string()).collect::<Vec<_>>());
    let mut add = |figures: &CellFigures, corner: &str| {
        if figures.fo4.is_empty() {
            let pin = figures.inputs.first();
            rows.push(vec![
                figures.name.clone(),
                corner.to_string(),
                pin.map_or("-".to_string(), |(name, _)| name.clone()),
                cells_of(pin.map(|(_, cap)| *cap), 1e15, 1),
                "-".into(),
                "-".into(),
                "-".into(),
                cells_of(Some(figures.leakage), 1e12, 1),
            ]);
        }
        for (at, fo4) in figures.fo4.iter().enumerate() {
            let cap = figures.inputs.iter().find(|(name, _)| *name == fo4.related).map(|(_, cap)| *cap);
            rows.push(vec![
                figures.name.clone(),
                corner.to_string(),
                fo4.related.clone(),
                cells_of(cap, 1e15, 1),
                cells_of(Some(fo4.rise), 1e12, 0),
                cells_of(Some(fo4.fall), 1e12, 0),
                cells_of(Some(fo4.energy), 1e15, 1),
                if at == 0 { cells_of(Some(figures.leakage), 1e12, 1) } else { String::new() },
            ]);
        }
    };
    for (own, theirs) in pairs {
        add(&cell_figures(typical, own)?, "tt");
        add(&cell_figures(slow, own)?, "ss");
        add(&cell_figures(kit, theirs)?, "kit typ");
    }
    Ok(format!(".. Generated by `elstak datasheet` from {source}; do not edit.\n\n{}", rst_table(&rows)))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn flat(value: f64) -> LibTable {
        LibTable { grid: Grid { slews: vec![1e-12, 1e-9], loads: vec![1e-15, 1e-12] }, values: Table(vec![vec![value; 2]; 2]) }
    }

    /// Tables that grow with input slew: the delay is half the input slew plus 10 ps.
    fn sloped(base: f64) -> LibTable {
        LibTable { grid: Grid { slews: vec![1e-12, 1e-9], loads: vec![1e-15, 1e-12] }, values: Table(vec![vec![base + 0.5e-12; 2], vec![base + 0.5e-9; 2]]) }
    }

    #[test]
    fn reads_units_of_both_spellings() {
        let library = crate::liberty::read("library (x) {\n time_unit : \"1ns\";\n leakage_power_unit : \"1pW\";\n capacitive_load_unit (1, pf);\n}\n").unwrap();
        let units = Units::of(&library).unwrap();
        assert_eq!((units.time, units.cap, units.leakage), (1e-9, 1e-12, 1e-12));
        let garbled = crate::liberty::read("library (x) {\n time_unit : \"1 fortnight\";\n}\n").unwrap();
        assert!(Units::of(&garbled).is_err());
    }

    #[test]
    fn fo4_keeps_rise_and_fall_apart() {
        // rising output: 100 ps, its transition 200 ps; falling: 50 ps and 80 ps
        let tables = [flat(100e-12), flat(200e-12), flat(50e-12), flat(80e-12), flat(3e-15), flat(1e-15)];
        let found = fo4(&tables, true, 40e-15, "A").unwrap();
        assert!((found.rise - 100e-12).abs() < 1e-18 && (found.fall - 50e-12).abs() < 1e-18, "{found:?}");
        assert!((found.energy - 2e-15).abs() < 1e-21);
        // swapped tables give swapped delays
        let swapped = [flat(50e-12), flat(80e-12), flat(100e-12), flat(200e-12), flat(1e-15), flat(3e-15)];
        let found = fo4(&swapped, true, 40e-15, "A").unwrap();
        assert!((found.rise - 50e-12).abs() < 1e-18 && (found.fall - 100e-12).abs() < 1e-18);
    }

    #[test]
    fn fo4_feeds_each_edge_the_other_edges_transition() {
        // rise transition 400 ps and fall transition 100 ps; delay = 10 ps + half the input slew
        let tables = [sloped(10e-12), flat(400e-12), sloped(10e-12), flat(100e-12), flat(0.0), flat(0.0)];
        let inverting = fo4(&tables, true, 40e-15, "A").unwrap();
        assert!((inverting.rise - 60e-12).abs() < 1e-15, "{inverting:?}");
        assert!((inverting.fall - 210e-12).abs() < 1e-15, "{inverting:?}");
        let buffering = fo4(&tables, false, 40e-15, "A").unwrap();
        assert!((buffering.rise - 210e-12).abs() < 1e-15, "{buffering:?}");
    }

    #[test]
    fn slews_that_never_settle_are_refused() {
        // the rise transition is 1 ns less the input slew, so the chain swings for ever
        let falling = LibTable { grid: Grid { slews: vec![1e-12, 1e-9], loads: vec![1e-15, 1e-12] }, values: Table(vec![vec![1e-9 - 1e-12; 2], vec![0.0; 2]]) };
        let passing = LibTable { grid: Grid { slews: vec![1e-12, 1e-9], loads: vec![1e-15, 1e-12] }, values: Table(vec![vec![1e-12; 2], vec![1e-9; 2]]) };
        let tables = [flat(1e-10), falling, flat(1e-10), passing, flat(0.0), flat(0.0)];
        assert!(fo4(&tables, true, 40e-15, "A").unwrap_err().to_string().contains("do not settle"));
    }

    /// A library of one inverter X whose tables are flat: A takes 10 fF, the output rises in
    /// 100 ps and falls in 50 ps, rising costs 3 fJ and falling 1 fJ, and it leaks 63 pW.
    const FLAT_LIBRARY: &str = r#"library (flat) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  lu_table_template (t) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.001, 1"); index_2 ("0.001, 1"); }
  power_lut_template (e) { variable_1 : input_transition_time; variable_2 : total_output_net_capacitance; index_1 ("0.001, 1"); index_2 ("0.001, 1"); }
  cell (X) {
    cell_leakage_power : 63;
    pin (A) { direction : input; capacitance : 0.01; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (t) { values ("0.1, 0.1", "0.1, 0.1"); }
        rise_transition (t) { values ("0.2, 0.2", "0.2, 0.2"); }
        cell_fall (t) { values ("0.05, 0.05", "0.05, 0.05"); }
        fall_transition (t) { values ("0.08, 0.08", "0.08, 0.08"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (e) { values ("0.003, 0.003", "0.003, 0.003"); }
        fall_power (e) { values ("0.001, 0.001", "0.001, 0.001"); }
      }
    }
  }
}
"#;

    #[test]
    fn every_datasheet_column_is_its_liberty_value() {
        let library = crate::liberty::read(FLAT_LIBRARY).unwrap();
        let text = datasheet(&library, &library, &library, &[("X", "X")], "a test").unwrap();
        let row: Vec<&str> = text.lines().find(|line| line.starts_with("X ")).unwrap().split_whitespace().collect();
        // cell, corner, pin, input fF, FO4 rise ps, FO4 fall ps, energy fJ (the mean of 3 and 1), leakage pW
        assert_eq!(row, ["X", "tt", "A", "10.0", "100", "50", "2.0", "63.0"], "{text}");
    }

    #[test]
    fn a_load_off_the_table_is_refused() {
        let tables = [flat(1e-10), flat(1e-10), flat(1e-10), flat(1e-10), flat(0.0), flat(0.0)];
        assert!(fo4(&tables, true, 2e-12, "A").is_err());
    }
}
