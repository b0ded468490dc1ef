// Least pulse widths of the clock and the clear

use std::path::{Path, PathBuf};

use elstak_layout::Error;

use crate::constraint::{self, within_push_out, Trial, PUSH_OUT};
use crate::measure::{self, ramp};
use crate::pool::{self, Interactive};
use crate::flipflop::{self, nets, Subckt};
use crate::history::{session, snapshot_deck, wave_lines, Context, History, Source, BEFORE, CONSTRAINT_LOAD, FIRST, HIGH, LOW, SETTLE_SLEW};
use crate::wave::Wave;

/// A pulse whose least width is bisected, in the state that it must change.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pulse {
    /// CLK high after D took `d` with the other value stored: Q takes D as CLK rises, and
    /// the slave must keep it after CLK falls again
    ClockHigh { d: bool },
    /// CLK low after D took `d` while CLK was high: the master must take D before CLK rises
    /// again, and Q takes it then
    ClockLow { d: bool },
    /// RN low with 1 stored and CLK at `clock` (D at 1 with CLK low, at 0 with CLK high):
    /// Q must clear and stay clear
    ClearLow { clock: bool },
}

/// A pulse's least width is the greatest over these states.
pub const PULSES: [Pulse; 6] = [
    Pulse::ClockHigh { d: true },
    Pulse::ClockHigh { d: false },
    Pulse::ClockLow { d: true },
    Pulse::ClockLow { d: false },
    Pulse::ClearLow { clock: false },
    Pulse::ClearLow { clock: true },
];

/// Width of a bracket's top beyond the ramp, and the most that a top may grow to by doubling.
pub const PULSE_TOP: f64 = 2e-9;
pub const PULSE_MOST: f64 = 16e-9;
/// The width of the pulse that gives the ample-margin delay, beyond the ramp, and the time
/// that its run lasts after the pulse.
pub const PULSE_AMPLE: f64 = 4e-9;
/// Share of VDD within which Q must end at its new level.
pub const PULSE_LEVEL: f64 = 0.10;

impl Pulse {
    pub fn key(&self) -> String {
        match self {
            Pulse::ClockHigh { d } => format!("clk_high_d{}", u8::from(*d)),
            Pulse::ClockLow { d } => format!("clk_low_d{}", u8::from(*d)),
            Pulse::ClearLow { clock } => format!("rn_low_c{}", u8::from(*clock)),
        }
    }

    /// The pin that the pulse moves, and whether the pulse is high.
    pub fn pin(&self) -> (&'static str, bool) {
        match self {
            Pulse::ClockHigh { .. } => ("CLK", true),
            Pulse::ClockLow { .. } => ("CLK", false),
            Pulse::ClearLow { .. } => ("RN", false),
        }
    }

    /// The level that Q takes.
    pub fn q_rises(&self) -> bool {
        match self {
            Pulse::ClockHigh { d } | Pulse::ClockLow { d } => *d,
            Pulse::ClearLow { .. } => false,
        }
    }

    /// The inputs before the pulse: a clock cycle stores the value that the pulse changes,
    /// then the other inputs take their levels. The pulse's first edge starts BEFORE after
    /// the returned time, which is where every run of the pulse starts.
    pub fn settle(&self) -> (History, f64) {
        let slew = SETTLE_SLEW;
        let first = FIRST + ramp(slew) / 2.0;
        let fall = first + HIGH + ramp(slew);
        let after = |at: f64| at + ramp(slew) + BEFORE;
        let (clk, d, last) = match self {
            Pulse::ClockHigh { d } => {
                let clk = Source::steady(false).then(first, slew).then(fall, slew);
                (clk, Source::steady(!d).then(after(fall), slew), fall)
            }
            Pulse::ClockLow { d } => {
                let clk = Source::steady(false).then(first, slew);
                (clk, Source::steady(!d).then(after(first), slew), first)
            }
            Pulse::ClearLow { clock } => {
                let mut clk = Source::steady(false).then(first, slew).then(fall, slew);
                let mut last = fall;
                let mut data = Source::steady(true);
                if *clock {
                    last = fall + HIGH + ramp(slew);
                    clk = clk.then(last, slew);
                    data = data.then(after(last), slew);
                }
                (clk, data, last)
            }
        };
        (History { clk, d, rn: Source::steady(true), load: CONSTRAINT_LOAD }, last + LOW)
    }

    /// 50% times of the pulse's two edges at `slew` and `width`, counted from the snapshot.
    pub fn edges(slew: f64, width: f64) -> (f64, f64) {
        let first = BEFORE + ramp(slew) / 2.0;
        (first, first + width)
    }

    /// A run of the pulse from the snapshot, with Q loaded as in the constraint runs.
    pub fn run(&self, slew: f64, width: f64) -> History {
        let (first, second) = Pulse::edges(slew, width);
        let pulse = |high: bool| Source::steady(!high).then(first, slew).then(second, slew);
        let (settled, at) = self.settle();
        let level = |source: &Source| source.level_before(at);
        match self {
            Pulse::ClockHigh { .. } | Pulse::ClockLow { .. } => {
                let (_, high) = self.pin();
                History { clk: pulse(high), d: Source::steady(level(&settled.d)), rn: Source::steady(true), load: CONSTRAINT_LOAD }
            }
            Pulse::ClearLow { .. } => History { clk: Source::steady(level(&settled.clk)), d: Source::steady(level(&settled.d)), rn: pulse(false), load: CONSTRAINT_LOAD },
        }
    }

    /// The edge that Q's delay is measured from: the rising clock edge, which is the pulse's
    /// second edge for a low clock pulse, or RN's fall.
    fn measured(&self, slew: f64, width: f64) -> (f64, bool) {
        let (first, second) = Pulse::edges(slew, width);
        match self {
            Pulse::ClockLow { .. } => (second, true),
            Pulse::ClockHigh { .. } => (first, true),
            Pulse::ClearLow { .. } => (first, false),
        }
    }

    /// Where a run ends: past the push-out of the measured edge and the pulse's end, and
    /// one ample delay later, so that a latch that lets go is seen.
    pub fn end(&self, slew: f64, width: f64, ample: f64) -> f64 {
        let (measured, _) = self.measured(slew, width);
        let (_, second) = Pulse::edges(slew, width);
        (measured + (1.0 + 2.0 * PUSH_OUT) * ample).max(second + ramp(slew) / 2.0) + ample
    }

    /// The delay of Q from the measured edge in a run, or None where Q never crosses.
    pub fn delay(&self, wave: &Wave, slew: f64, width: f64, vdd: f64) -> Result<Option<f64>, Error> {
        let (at, rises) = self.measured(slew, width);
        let input = format!("v({})", self.pin().0.to_lowercase());
        let edge = wave.crossing(&input, vdd / 2.0, rises, at - ramp(slew))?;
        wave.column("v(q)")?;
        Ok(wave.crossing("v(q)", vdd / 2.0, self.q_rises(), edge).ok().map(|q| q - edge))
    }

    /// Whether a run meets the pulse: Q's delay within the push-out over `ample`, and Q at its
    /// new level at the end of the run.
    pub fn judge(&self, wave: &Wave, slew: f64, width: f64, vdd: f64, ample: f64) -> Result<bool, Error> {
        let delay = self.delay(wave, slew, width, vdd)?;
        let last = wave.last("v(q)")?;
        let target = if self.q_rises() { vdd } else { 0.0 };
        Ok(within_push_out(delay, ample, PUSH_OUT) && (last - target).abs() <= PULSE_LEVEL * vdd)
    }
}

/// The runs of one pulse in one ngspice, each from the pulse's snapshot.
pub struct PulseRuns {
    process: Interactive,
    pulse: Pulse,
    slew: f64,
    ample: f64,
    vdd: f64,
    folder: PathBuf,
    count: usize,
}

impl PulseRuns {
    pub fn start(context: &Context, folder: &Path, pulse: Pulse, levels: &[f64]) -> Result<PulseRuns, Error> {
        let title = format!("elstak char: {} {} pulse from a snapshot", context.subckt.name, pulse.key());
        let process = session(folder, &title, context.header, context.spiceinit, context.ngspice, context.subckt, context.vdd, Some(levels))?;
        Ok(PulseRuns { process, pulse, slew: 0.0, ample: 0.0, vdd: context.vdd, folder: folder.to_path_buf(), count: 0 })
    }

    fn wave(&mut self, width: f64, end: f64) -> Result<Wave, Error> {
        let file = format!("t{}.txt", self.count);
        self.count += 1;
        self.process.command(&wave_lines(&self.pulse.run(self.slew, width), self.vdd, 0.0, end, &file)?)?;
        let place = self.folder.join(&file).display().to_string();
        Wave::parse(&pool::read(&self.folder, &file)?, &place)
    }

    /// Sets the slew of the runs that follow and measures their ample-margin delay.
    pub fn at_slew(&mut self, slew: f64) -> Result<f64, Error> {
        self.slew = slew;
        let width = ramp(slew) + PULSE_AMPLE;
        let wave = self.wave(width, Pulse::edges(slew, width).1 + ramp(slew) / 2.0 + PULSE_AMPLE)?;
        let ample = self
            .pulse
            .delay(&wave, slew, width, self.vdd)?
            .ok_or_else(|| Error::new(format!("{}: Q does not switch with an ample pulse at slew {:.3} ns", self.pulse.key(), slew * 1e9)))?;
        self.ample = ample;
        Ok(ample)
    }
}

impl Trial for PulseRuns {
    fn meets(&mut self, width: f64) -> Result<bool, Error> {
        let end = self.pulse.end(self.slew, width, self.ample);
        let wave = self.wave(width, end)?;
        self.pulse.judge(&wave, self.slew, width, self.vdd, self.ample).map_err(|error| Error::new(format!("{}: {error}", self.folder.display())))
    }
}

/// Bisects a pulse's least width at one slew. The narrowest pulse that the runs place has
/// its two ramps touching, and it runs first: where it meets, the width is that. The top
/// doubles from PULSE_TOP until it meets, up to PULSE_MOST.
pub fn bisect_width(trial: &mut dyn Trial, slew: f64) -> Result<f64, Error> {
    let narrowest = ramp(slew);
    if trial.meets(narrowest)? {
        return Ok(narrowest);
    }
    let (met, _) = constraint::raise_top(trial, narrowest + PULSE_TOP, PULSE_TOP, narrowest + PULSE_MOST)?;
    constraint::narrow(trial, narrowest, met)
}

/// The deck that takes a pulse's snapshot.
pub fn settle_deck(header: &str, subckt: &Subckt, vdd: f64, pulse: &Pulse) -> Result<String, Error> {
    let title = format!("elstak char: {} {} pulse settled", subckt.name, pulse.key());
    let (history, at) = pulse.settle();
    snapshot_deck(&title, header, subckt, vdd, flipflop::TIGHT, &[(history, at, pulse.key())])
}

/// Bisects one pulse's least width at every slew, from its snapshot.
pub fn widths(context: &Context, pulse: &Pulse, slews: &[f64]) -> Result<Vec<f64>, Error> {
    let name = &context.subckt.name;
    let folder = context.folder.join(format!("pulse.{}", pulse.key()));
    let settle = pool::Job { folder: folder.join("settle"), deck: settle_deck(context.header, context.subckt, context.vdd, pulse)?, spiceinit: context.spiceinit.to_string() };
    pool::run_one(&settle, context.ngspice)?;
    let log = pool::read(&settle.folder, pool::LOG)?;
    let levels = measure::printed(&log, &pulse.key(), nets(context.subckt).len()).map_err(|error| Error::new(format!("{}: {error}", settle.folder.display())))?;
    let mut runs = PulseRuns::start(context, &folder.join("runs"), *pulse, &levels)?;
    let mut values = Vec::new();
    for &slew in slews {
        let place = format!("{name} {} at slew {:.3} ns", pulse.key(), slew * 1e9);
        runs.at_slew(slew).map_err(|error| Error::new(format!("{place}: {error}")))?;
        values.push(bisect_width(&mut runs, slew).map_err(|error| Error::new(format!("{place}: {error}")))?);
    }
    Ok(values)
}

/// The least widths of a flip-flop at one corner at every slew, each the greatest over its
/// pulse's states: CLK high, CLK low and RN low.
#[derive(Clone, Debug, PartialEq)]
pub struct Widths {
    pub clock_high: Vec<f64>,
    pub clock_low: Vec<f64>,
    pub clear_low: Vec<f64>,
}

/// The widths from every pulse's values, in any order; a pulse that is missing or measured
/// twice, or values of different lengths, are errors.
pub fn assemble(found: &[(Pulse, Vec<f64>)]) -> Result<Widths, Error> {
    for pulse in PULSES {
        let count = found.iter().filter(|(other, _)| *other == pulse).count();
        if count != 1 {
            return Err(Error::new(format!("pulse {} measured {count} times", pulse.key())));
        }
    }
    let length = found.first().map_or(0, |(_, values)| values.len());
    if length == 0 || found.iter().any(|(_, values)| values.len() != length) {
        return Err(Error::new("pulse widths of different lengths"));
    }
    let greatest = |pick: fn(&Pulse) -> bool| -> Vec<f64> {
        (0..length).map(|at| found.iter().filter(|(pulse, _)| pick(pulse)).map(|(_, values)| values[at]).fold(f64::NEG_INFINITY, constraint::worse)).collect()
    };
    Ok(Widths {
        clock_high: greatest(|pulse| matches!(pulse, Pulse::ClockHigh { .. })),
        clock_low: greatest(|pulse| matches!(pulse, Pulse::ClockLow { .. })),
        clear_low: greatest(|pulse| matches!(pulse, Pulse::ClearLow { .. })),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::constraint::tests::Step;

    /// A run of a high clock pulse: CLK rises at its 50% time `clock`, Q rises after `delay`
    /// and ends at `last` volts.
    fn wave(clock: f64, delay: Option<f64>, last: f64) -> Wave {
        let mut text = String::from(" time v(q) v(clk)\n");
        for step in 0..=400 {
            let t = 6e-9 * step as f64 / 400.0;
            let clk = ((t - clock) / 1e-10 + 0.5).clamp(0.0, 1.0) * 3.3;
            let q = match delay {
                Some(_) if step == 400 => last,
                Some(delay) => ((t - clock).max(0.0) / delay * 1.65).min(3.3),
                None => last.min((t - clock).max(0.0) * 1e8),
            };
            text += &format!(" {t:e} {q} {clk}\n");
        }
        Wave::parse(&text, "run").unwrap()
    }

    #[test]
    fn a_pulse_moves_its_pin_twice_from_the_snapshot_and_holds_the_rest() {
        let slew = 0.5e-9;
        let high = Pulse::ClockHigh { d: true }.run(slew, 1e-9);
        let (first, second) = Pulse::edges(slew, 1e-9);
        assert_eq!(high.clk, Source::steady(false).then(first, slew).then(second, slew));
        assert_eq!((high.d.clone(), high.rn.clone()), (Source::steady(true), Source::steady(true)));
        let low = Pulse::ClockLow { d: false }.run(slew, 1e-9);
        assert_eq!(low.clk, Source::steady(true).then(first, slew).then(second, slew));
        assert_eq!(low.d, Source::steady(false));
        let clear = Pulse::ClearLow { clock: true }.run(slew, 1e-9);
        assert_eq!((clear.clk.clone(), clear.d.clone()), (Source::steady(true), Source::steady(false)));
        assert_eq!(clear.rn, Source::steady(true).then(first, slew).then(second, slew));
        let clear = Pulse::ClearLow { clock: false }.run(slew, 1e-9);
        assert_eq!((clear.clk, clear.d), (Source::steady(false), Source::steady(true)));
    }

    #[test]
    fn each_pulse_moves_d_only_once_the_clock_is_steady() {
        for pulse in PULSES {
            let (history, _) = pulse.settle();
            let early = crate::history::tests::early_d_edges(&history);
            assert!(early.is_empty(), "{}: {}", pulse.key(), early.join("; "));
        }
    }

    #[test]
    fn the_narrowest_pulse_has_its_ramps_touching() {
        let slew = 0.5e-9;
        let pulse = Pulse::ClockHigh { d: true };
        assert!(pulse.run(slew, ramp(slew)).clk.pwl(3.3, 0.0).is_ok());
        assert!(pulse.run(slew, ramp(slew) - 1e-12).clk.pwl(3.3, 0.0).is_err());
    }

    #[test]
    fn a_pulse_meets_within_the_push_out_with_q_at_its_rail_and_misses_just_past_either() {
        let (slew, width, ample) = (0.02e-9, 2e-9, 1e-9);
        let pulse = Pulse::ClockHigh { d: true };
        let (clock, _) = Pulse::edges(slew, width);
        assert!(pulse.judge(&wave(clock, Some(1.0999 * ample), 3.3), slew, width, 3.3, ample).unwrap());
        assert!(!pulse.judge(&wave(clock, Some(1.1011 * ample), 3.3), slew, width, 3.3, ample).unwrap());
        assert!(pulse.judge(&wave(clock, Some(ample), 0.9001 * 3.3), slew, width, 3.3, ample).unwrap());
        assert!(!pulse.judge(&wave(clock, Some(ample), 0.8999 * 3.3), slew, width, 3.3, ample).unwrap());
        assert!(!pulse.judge(&wave(clock, None, 1.0), slew, width, 3.3, ample).unwrap());
    }

    #[test]
    fn a_run_without_the_measured_edge_is_an_error_not_a_miss() {
        let pulse = Pulse::ClockHigh { d: true };
        let late = wave(7e-9, Some(1e-9), 3.3);
        assert!(pulse.judge(&late, 0.02e-9, 2e-9, 3.3, 1e-9).is_err());
    }

    #[test]
    fn a_width_bisects_to_one_ps_and_one_met_at_touching_ramps_is_the_ramp() {
        let slew = 0.02e-9;
        let mut trial = Step::at(700.4e-12);
        let found = bisect_width(&mut trial, slew).unwrap();
        assert!(found >= 700.4e-12 && found - 700.4e-12 <= constraint::RESOLUTION * 1.000001, "{found:e}");
        let mut trial = Step::at(0.0);
        assert_eq!(bisect_width(&mut trial, slew).unwrap(), ramp(slew));
        assert_eq!(trial.runs.len(), 1);
        let mut trial = Step::at(ramp(slew) + PULSE_MOST);
        assert_eq!(bisect_width(&mut trial, slew).unwrap(), ramp(slew) + PULSE_MOST);
        let mut trial = Step::at(ramp(slew) + 5e-9);
        let found = bisect_width(&mut trial, slew).unwrap();
        assert!((found - trial.edge).abs() <= constraint::RESOLUTION * 1.000001, "{found:e}");
        let mut trial = Step::at(ramp(slew) + PULSE_MOST + 1e-9);
        assert!(bisect_width(&mut trial, slew).is_err());
    }

    #[test]
    fn each_width_is_the_greatest_of_its_states_in_either_order() {
        let values = |high: f64| vec![high, 1e-9, 2e-9];
        let mut found: Vec<(Pulse, Vec<f64>)> = PULSES.iter().map(|pulse| (*pulse, values(0.5e-9))).collect();
        found[0].1 = values(0.7e-9);
        found[3].1 = values(0.9e-9);
        found[4].1 = values(0.3e-9);
        let widths = assemble(&found).unwrap();
        assert_eq!((widths.clock_high[0], widths.clock_low[0], widths.clear_low[0]), (0.7e-9, 0.9e-9, 0.5e-9));
        found.reverse();
        assert_eq!(assemble(&found).unwrap(), widths);
    }

    #[test]
    fn a_missing_or_repeated_pulse_or_uneven_values_are_refused() {
        let found: Vec<(Pulse, Vec<f64>)> = PULSES.iter().map(|pulse| (*pulse, vec![1e-9])).collect();
        assert!(assemble(&found[1..]).is_err());
        let mut twice = found.clone();
        twice.push(found[2].clone());
        assert!(assemble(&twice).is_err());
        let mut uneven = found.clone();
        uneven[5].1.push(2e-9);
        assert!(assemble(&uneven).is_err());
    }
}
