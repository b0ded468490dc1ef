// Waveforms that ngspice writes with wrdata

use elstak_layout::Error;

/// Columns of one transient run, read from a file written with wr_singlescale and wr_vecnames.
#[derive(Clone, Debug)]
pub struct Wave {
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

impl Wave {
    /// Reads the text; a missing header, a short or unparsable row, a value that is not finite
    /// or a time that does not rise is an error.
    pub fn parse(text: &str, place: &str) -> Result<Wave, Error> {
        let mut lines = text.lines().filter(|line| !line.trim().is_empty());
        let header = lines.next().ok_or_else(|| Error::new(format!("{place}: empty waveform")))?;
        let names: Vec<String> = header.split_whitespace().map(str::to_lowercase).collect();
        if names.first().map(String::as_str) != Some("time") || names.len() < 2 {
            return Err(Error::new(format!("{place}: the header does not start with time: '{}'", header.trim())));
        }
        let mut columns = vec![Vec::new(); names.len()];
        for (row, line) in lines.enumerate() {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.len() != names.len() {
                return Err(Error::new(format!("{place}: row {} has {} values for {} columns", row + 1, fields.len(), names.len())));
            }
            for (column, field) in columns.iter_mut().zip(&fields) {
                let value: f64 = field.parse().map_err(|_| Error::new(format!("{place}: row {}: '{field}' is not a number", row + 1)))?;
                if !value.is_finite() {
                    return Err(Error::new(format!("{place}: row {}: {field} is not finite", row + 1)));
                }
                column.push(value);
            }
        }
        let time = &columns[0];
        if time.len() < 2 {
            return Err(Error::new(format!("{place}: fewer than two time points")));
        }
        if let Some(at) = time.windows(2).position(|pair| pair[1] <= pair[0]) {
            return Err(Error::new(format!("{place}: time does not rise at row {}", at + 2)));
        }
        Ok(Wave { names, columns })
    }

    pub fn time(&self) -> &[f64] {
        &self.columns[0]
    }

    pub fn column(&self, name: &str) -> Result<&[f64], Error> {
        let wanted = name.to_lowercase();
        self.names
            .iter()
            .position(|found| *found == wanted)
            .map(|at| self.columns[at].as_slice())
            .ok_or_else(|| Error::new(format!("the waveform has no column {name}")))
    }

    pub fn end(&self) -> f64 {
        *self.time().last().unwrap_or(&0.0)
    }

    /// The first time at or after `after` at which `name` passes `level` in the given sense,
    /// interpolated linearly between points.
    pub fn crossing(&self, name: &str, level: f64, rising: bool, after: f64) -> Result<f64, Error> {
        let values = self.column(name)?;
        let time = self.time();
        for at in 1..time.len() {
            if time[at] < after {
                continue;
            }
            let (a, b) = (values[at - 1], values[at]);
            let passes = if rising { a < level && b >= level } else { a > level && b <= level };
            if passes {
                let t = time[at - 1] + (level - a) / (b - a) * (time[at] - time[at - 1]);
                return Ok(t.max(after));
            }
        }
        let sense = if rising { "rise through" } else { "fall through" };
        Err(Error::new(format!("{name} does not {sense} {level:.4} V after {:.4} ns", after * 1e9)))
    }

    /// The integral of `name` over time from `from` to `to`, by trapezoids between points.
    pub fn integral(&self, name: &str, from: f64, to: f64) -> Result<f64, Error> {
        let values = self.column(name)?;
        let time = self.time();
        if from < time[0] || to > self.end() || to <= from {
            return Err(Error::new(format!("integral of {name} from {from:e} to {to:e} s lies outside the run")));
        }
        let value_at = |t: f64| {
            let at = time.partition_point(|&x| x < t).clamp(1, time.len() - 1);
            let share = (t - time[at - 1]) / (time[at] - time[at - 1]);
            values[at - 1] + share * (values[at] - values[at - 1])
        };
        let mut points: Vec<(f64, f64)> = vec![(from, value_at(from))];
        points.extend(time.iter().zip(values).filter(|(&t, _)| t > from && t < to).map(|(&t, &v)| (t, v)));
        points.push((to, value_at(to)));
        Ok(points.windows(2).map(|pair| (pair[1].0 - pair[0].0) * (pair[0].1 + pair[1].1) / 2.0).sum())
    }

    pub fn last(&self, name: &str) -> Result<f64, Error> {
        Ok(*self.column(name)?.last().unwrap_or(&f64::NAN))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const RAMP: &str = " time v(a) i(v_vdd)\n 0 0 -1e-3\n 1e-9 0 -1e-3\n 2e-9 1 -1e-3\n 3e-9 1 -1e-3\n";

    #[test]
    fn finds_crossings_between_points() {
        let wave = Wave::parse(RAMP, "ramp").unwrap();
        assert!((wave.crossing("v(a)", 0.5, true, 0.0).unwrap() - 1.5e-9).abs() < 1e-18);
        assert!((wave.crossing("V(A)", 0.2, true, 0.0).unwrap() - 1.2e-9).abs() < 1e-18);
        assert!(wave.crossing("v(a)", 0.5, false, 0.0).is_err());
        assert!(wave.crossing("v(a)", 0.5, true, 2.5e-9).is_err());
    }

    #[test]
    fn integrates_over_part_of_the_run() {
        let wave = Wave::parse(RAMP, "ramp").unwrap();
        assert!((wave.integral("i(v_vdd)", 0.5e-9, 2.5e-9).unwrap() + 2e-12).abs() < 1e-24);
        assert!((wave.integral("v(a)", 0.0, 3e-9).unwrap() - 1.5e-9).abs() < 1e-18);
        assert!(wave.integral("v(a)", 0.0, 4e-9).is_err());
    }

    #[test]
    fn refuses_garbled_or_truncated_output() {
        assert!(Wave::parse("", "empty").is_err());
        assert!(Wave::parse(" v(a) time\n 0 0\n 1 1\n", "header").is_err());
        assert!(Wave::parse(" time v(a)\n 0 0\n 1e-9\n", "short row").is_err());
        assert!(Wave::parse(" time v(a)\n 0 0\n 1e-9 nan\n", "nan").is_err());
        assert!(Wave::parse(" time v(a)\n 0 0\n 1e-9 1.0x\n", "garbled").is_err());
        assert!(Wave::parse(" time v(a)\n 0 0\n", "one point").is_err());
        assert!(Wave::parse(" time v(a)\n 0 0\n 0 1\n", "time stands").is_err());
        assert!(Wave::parse(RAMP, "ramp").unwrap().column("v(b)").is_err());
    }
}
