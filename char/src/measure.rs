// Measurements of delay, slew, energy, capacitance and leakage

use elstak_layout::Error;

use crate::wave::Wave;

/// Input slews (s) and loads (F) of every table, the same at every corner. The last slew is
/// max_transition and the last load max_capacitance; together they cover the slowest output
/// edge at ss that a load up to max_capacitance gives. The points are dense where delay and
/// transition bend, at light loads and sharp inputs, where the output moves while the input
/// still ramps.
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

impl Grid {
    pub fn library() -> Grid {
        Grid {
            slews: [0.02, 0.08, 0.2, 0.5, 1.2, 2.4, 4.0].iter().map(|ns| ns * 1e-9).collect(),
            loads: [0.001, 0.003, 0.007, 0.014, 0.03, 0.07, 0.2].iter().map(|pf| pf * 1e-12).collect(),
        }
    }

    pub fn max_transition(&self) -> f64 {
        *self.slews.last().unwrap_or(&0.0)
    }

    pub fn max_capacitance(&self) -> f64 {
        *self.loads.last().unwrap_or(&0.0)
    }

    /// A measured output transition must lie within the slew index, or a cell that it drives
    /// would be read off the end of its tables.
    pub fn cover(&self, transition: f64, place: &str) -> Result<(), Error> {
        if transition > self.max_transition() {
            return Err(Error::new(format!(
                "{place}: output transition {:.4} ns is beyond the largest input slew {:.4} ns",
                transition * 1e9,
                self.max_transition() * 1e9
            )));
        }
        Ok(())
    }
}

/// The length of a straight rail-to-rail ramp whose 20% to 80% time is `slew`.
pub fn ramp(slew: f64) -> f64 {
    slew / (UPPER - LOWER)
}

pub const LOWER: f64 = 0.2;
pub const MIDDLE: f64 = 0.5;
pub const UPPER: f64 = 0.8;
/// How close to its rail an output must end, as a share of the supply.
pub const SETTLED: f64 = 0.01;

/// One output edge as measured.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    /// input at 50% to output at 50%
    pub delay: f64,
    /// output from 20% to 80% of the supply
    pub transition: f64,
    /// energy from the supply over the run, less its static current and the load's C V^2
    /// where the supply charges the load
    pub energy: f64,
}

/// Column names of one run: the switching input, the output and the supply's source.
pub struct Probes<'a> {
    pub input: &'a str,
    pub output: &'a str,
    pub supply: &'a str,
}

/// Measures one edge. The output must cross in the sense asked and end within 1% of its rail.
pub fn edge(wave: &Wave, probes: &Probes, input_rises: bool, output_rises: bool, vdd: f64, load: f64) -> Result<Edge, Error> {
    let start = wave.crossing(probes.input, MIDDLE * vdd, input_rises, 0.0)?;
    let middle = wave.crossing(probes.output, MIDDLE * vdd, output_rises, 0.0)?;
    let (first, second) = if output_rises { (LOWER, UPPER) } else { (UPPER, LOWER) };
    let first = wave.crossing(probes.output, first * vdd, output_rises, 0.0)?;
    let second = wave.crossing(probes.output, second * vdd, output_rises, first)?;
    let target = if output_rises { vdd } else { 0.0 };
    let last = wave.last(probes.output)?;
    if (last - target).abs() > SETTLED * vdd {
        return Err(Error::new(format!(
            "{} ends at {last:.4} V, not within {:.0}% of {target} V",
            probes.output,
            SETTLED * 100.0
        )));
    }
    let current = wave.column(probes.supply)?;
    let delivered = -wave.integral(probes.supply, wave.time()[0], wave.end())?;
    let standing = -current[0] * (wave.end() - wave.time()[0]);
    let charged = if output_rises { load * vdd * vdd } else { 0.0 };
    Ok(Edge { delay: middle - start, transition: second - first, energy: (delivered - standing) * vdd - charged })
}

/// Charge that the input's source gives over the run, over the swing.
pub fn capacitance(wave: &Wave, source: &str, vdd: f64) -> Result<f64, Error> {
    let charge = wave.integral(source, wave.time()[0], wave.end())?;
    Ok(charge.abs() / vdd)
}

/// The greatest of some measurements, such as a pin's capacitance over side states; none is an
/// error, never a zero.
pub fn greatest(values: &[f64], place: &str) -> Result<f64, Error> {
    values.iter().copied().reduce(f64::max).ok_or_else(|| Error::new(format!("{place}: nothing was measured")))
}

/// A table over input slew (rows) and load (columns).
#[derive(Clone, Debug, PartialEq)]
pub struct Table(pub Vec<Vec<f64>>);

impl Table {
    /// The worse of two tables at every point, for an arc that several side states let through.
    pub fn worst(&self, other: &Table) -> Result<Table, Error> {
        if self.0.len() != other.0.len() || self.0.iter().zip(&other.0).any(|(a, b)| a.len() != b.len()) {
            return Err(Error::new("tables of different shapes"));
        }
        Ok(Table(self.0.iter().zip(&other.0).map(|(a, b)| a.iter().zip(b).map(|(x, y)| x.max(*y)).collect()).collect()))
    }

    /// Linear interpolation on both axes; a point outside the grid is refused.
    pub fn at(&self, grid: &Grid, slew: f64, load: f64) -> Result<f64, Error> {
        let locate = |index: &[f64], value: f64, what: &str| -> Result<(usize, f64), Error> {
            let (first, last) = (index[0], index[index.len() - 1]);
            if !(value >= first * (1.0 - 1e-9) && value <= last * (1.0 + 1e-9)) {
                return Err(Error::new(format!("{what} {value:e} lies outside the table's index {first:e} to {last:e}")));
            }
            let at = index.partition_point(|&x| x <= value).clamp(1, index.len() - 1);
            Ok((at, (value - index[at - 1]) / (index[at] - index[at - 1])))
        };
        let (row, r) = locate(&grid.slews, slew, "slew")?;
        let (column, c) = locate(&grid.loads, load, "load")?;
        let v = &self.0;
        let low = v[row - 1][column - 1] + c * (v[row - 1][column] - v[row - 1][column - 1]);
        let high = v[row][column - 1] + c * (v[row][column] - v[row][column - 1]);
        Ok(low + r * (high - low))
    }
}

/// Values that a deck printed as "elstak_NAME_K = value", in order of K, which must run
/// from 0 to count - 1 with none missing.
pub fn printed(log: &str, name: &str, count: usize) -> Result<Vec<f64>, Error> {
    let prefix = format!("elstak_{name}_");
    let mut values = vec![None; count];
    for line in log.lines() {
        let Some(rest) = line.trim().strip_prefix(&prefix) else { continue };
        let (key, value) = rest.split_once('=').ok_or_else(|| Error::new(format!("unparsed line '{}'", line.trim())))?;
        let key: usize = key.trim().parse().map_err(|_| Error::new(format!("unparsed line '{}'", line.trim())))?;
        let value: f64 = value.trim().parse().map_err(|_| Error::new(format!("unparsed value in '{}'", line.trim())))?;
        if key >= count || !value.is_finite() {
            return Err(Error::new(format!("unexpected line '{}'", line.trim())));
        }
        values[key] = Some(value);
    }
    values
        .into_iter()
        .enumerate()
        .map(|(key, value)| value.ok_or_else(|| Error::new(format!("ngspice printed no {prefix}{key}"))))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    /// An input ramp from 1 to 2 ns and an output that falls from 3.3 V to 0 between 2 and 4 ns,
    /// while the supply gives 1 mA from 2 to 3 ns and ramps to it and back in 1 ns each.
    fn falling(last: f64) -> Wave {
        let text = format!(
            " time v(a) v(y) i(v_vdd)\n 0 0 3.3 0\n 1e-9 0 3.3 0\n 2e-9 3.3 3.3 -1e-3\n 3e-9 3.3 1.65 -1e-3\n 4e-9 3.3 0 0\n 6e-9 3.3 {last} 0\n"
        );
        Wave::parse(&text, "falling").unwrap()
    }

    const PROBES: Probes = Probes { input: "v(a)", output: "v(y)", supply: "i(v_vdd)" };

    #[test]
    fn measures_delay_slew_and_energy_by_hand() {
        let found = edge(&falling(0.0), &PROBES, true, false, 3.3, 1e-15).unwrap();
        assert!((found.delay - 1.5e-9).abs() < 1e-15, "{found:?}");
        // 80% at 2.4 ns, 20% at 3.6 ns
        assert!((found.transition - 1.2e-9).abs() < 1e-15, "{found:?}");
        // 1 mA for 1 ns, plus half of each 1 ns ramp of current: 2 pC at 3.3 V
        assert!((found.energy - 2e-12 * 3.3).abs() < 1e-20, "{found:?}");
    }

    #[test]
    fn a_standing_current_from_the_first_time_point_is_taken_off() {
        // the falling edge above, with 1 uA standing from 0 ns: it gives 6 fC over the run,
        // 1 fC of it before the first time point after the start
        let text = " time v(a) v(y) i(v_vdd)\n 0 0 3.3 -1e-6\n 1e-9 0 3.3 -1e-6\n 2e-9 3.3 3.3 -1.001e-3\n 3e-9 3.3 1.65 -1.001e-3\n 4e-9 3.3 0 -1e-6\n 6e-9 3.3 0 -1e-6\n";
        let wave = Wave::parse(text, "standing").unwrap();
        let found = edge(&wave, &PROBES, true, false, 3.3, 1e-15).unwrap();
        assert!((found.energy - 2e-12 * 3.3).abs() < 1e-20, "{found:?}");
    }

    #[test]
    fn a_rising_output_pays_for_its_load() {
        let text = " time v(a) v(y) i(v_vdd)\n 0 3.3 0 0\n 1e-9 3.3 0 0\n 2e-9 0 0 -1e-3\n 3e-9 0 1.65 -1e-3\n 4e-9 0 3.3 0\n";
        let wave = Wave::parse(text, "rising").unwrap();
        let found = edge(&wave, &PROBES, false, true, 3.3, 100e-15).unwrap();
        assert!((found.energy - (6.6e-12 - 100e-15 * 3.3 * 3.3)).abs() < 1e-20, "{found:?}");
    }

    #[test]
    fn an_edge_of_the_wrong_sense_or_unsettled_is_refused() {
        assert!(edge(&falling(0.0), &PROBES, true, true, 3.3, 1e-15).is_err());
        assert!(edge(&falling(0.0), &PROBES, false, false, 3.3, 1e-15).is_err());
        // 1% of 3.3 V is 33 mV
        assert!(edge(&falling(0.033), &PROBES, true, false, 3.3, 1e-15).is_ok());
        assert!(edge(&falling(0.0331), &PROBES, true, false, 3.3, 1e-15).is_err());
    }

    #[test]
    fn a_transition_at_the_last_slew_passes_and_one_beyond_is_refused() {
        let grid = Grid::library();
        assert!(grid.cover(grid.max_transition(), "INV_S1").is_ok());
        assert!(grid.cover(grid.max_transition() + 1e-12, "INV_S1").is_err());
    }

    #[test]
    fn the_worse_table_wins_in_either_order() {
        let a = Table(vec![vec![1.0, 5.0], vec![3.0, 2.0]]);
        let b = Table(vec![vec![2.0, 4.0], vec![3.5, 1.0]]);
        let expected = Table(vec![vec![2.0, 5.0], vec![3.5, 2.0]]);
        assert_eq!(a.worst(&b).unwrap(), expected);
        assert_eq!(b.worst(&a).unwrap(), expected);
        assert!(a.worst(&Table(vec![vec![1.0]])).is_err());
    }

    #[test]
    fn the_greatest_wins_in_either_order_and_none_is_refused() {
        assert_eq!(greatest(&[10.8e-15, 7.6e-15], "A").unwrap(), 10.8e-15);
        assert_eq!(greatest(&[7.6e-15, 10.8e-15], "A").unwrap(), 10.8e-15);
        assert!(greatest(&[], "A").unwrap_err().to_string().contains("nothing was measured"));
    }

    #[test]
    fn interpolates_inside_the_grid_only() {
        let grid = Grid { slews: vec![1.0, 3.0], loads: vec![10.0, 20.0] };
        let table = Table(vec![vec![1.0, 2.0], vec![3.0, 6.0]]);
        assert!((table.at(&grid, 2.0, 15.0).unwrap() - 3.0).abs() < 1e-12);
        assert!((table.at(&grid, 3.0, 20.0).unwrap() - 6.0).abs() < 1e-12);
        assert!(table.at(&grid, 3.1, 20.0).is_err());
        assert!(table.at(&grid, 2.0, 9.0).is_err());
    }

    #[test]
    fn reads_printed_values_and_refuses_gaps_or_garble() {
        let log = "elstak_leak_0 = -2.43e-14\nnoise\nelstak_leak_1 = -1.6e-13\n";
        assert_eq!(printed(log, "leak", 2).unwrap(), vec![-2.43e-14, -1.6e-13]);
        assert!(printed(log, "leak", 3).unwrap_err().to_string().contains("elstak_leak_2"));
        assert!(printed("elstak_leak_0 = abc\n", "leak", 1).is_err());
        assert!(printed("elstak_leak_0 -1e-14\n", "leak", 1).is_err());
        assert!(printed("elstak_leak_5 = 1e-14\n", "leak", 1).is_err());
    }
}
