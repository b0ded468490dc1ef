// Setup, hold, recovery and removal: the bisection and its judge

use elstak_layout::Error;

/// Each constraint is bisected to this width, in s.
pub const RESOLUTION: f64 = 1e-12;
/// A run meets a hold, a recovery time or a pulse width where CLK to Q has grown by at most
/// this share over its value with ample margin.
pub const PUSH_OUT: f64 = 0.10;
/// A run meets a setup time where CLK to Q has grown by at most this share, so that the hold,
/// taken with D arriving at that setup, keeps the rest of PUSH_OUT to resolve.
pub const SETUP_PUSH_OUT: f64 = 0.05;
/// A removal run passes where Q stays below this share of VDD until the clock edge plus
/// REMOVAL_WAIT times the ample-margin CLK to Q.
pub const REMOVAL_LEVEL: f64 = 0.10;
pub const REMOVAL_WAIT: f64 = 1.5;
/// How far two times may differ and still count as equal, as a share: it keeps a push-out of
/// exactly its share, and a window of exactly the ramp, on the met side of floating point.
const SAME: f64 = 1e-9;

/// True where a CLK to Q of `delay` has grown by at most `share` over `ample`; None, a Q that
/// never crossed, misses.
pub fn within_push_out(delay: Option<f64>, ample: f64, share: f64) -> bool {
    delay.is_some_and(|delay| delay <= ample * (1.0 + share) * (1.0 + SAME))
}

/// Refuses a setup and hold pair whose window, setup plus hold, is narrower than `ramp`, the
/// full ramp of the data edge: no full-swing pulse is narrower, so the pair would pass pulses
/// that the cell cannot see.
pub fn full_window(setup: f64, hold: f64, ramp: f64) -> Result<(), Error> {
    if setup + hold < ramp - RESOLUTION * SAME {
        return Err(Error::new(format!(
            "setup {:.1} ps and hold {:.1} ps leave a window of {:.1} ps, under the data edge's ramp of {:.1} ps",
            setup * 1e12,
            hold * 1e12,
            (setup + hold) * 1e12,
            ramp * 1e12
        )));
    }
    Ok(())
}

/// Asks whether the cell meets its constraint with the data or reset edge at `offset` s from
/// the clock edge, 50% to 50%. A larger offset leaves more margin.
pub trait Trial {
    fn meets(&mut self, offset: f64) -> Result<bool, Error>;
}

/// The least offset that meets the constraint, to RESOLUTION, between `missed`, which must
/// miss, and `met`, which must meet. Both ends are run first, so a bracket that does not hold
/// the constraint is an error, never a value at its end. Returns the met end of the last bracket.
pub fn bisect(trial: &mut dyn Trial, missed: f64, met: f64) -> Result<f64, Error> {
    if missed >= met {
        return Err(Error::new(format!("the bracket {missed:e} to {met:e} s is empty")));
    }
    if !trial.meets(met)? {
        return Err(Error::new(format!("the constraint is not met at the bracket's top, {:.1} ps", met * 1e12)));
    }
    if trial.meets(missed)? {
        return Err(Error::new(format!("the constraint is met at the bracket's bottom, {:.1} ps", missed * 1e12)));
    }
    narrow(trial, missed, met)
}

/// Halves a bracket whose `low` end misses and whose `high` end meets down to RESOLUTION, and
/// returns its met end.
pub fn narrow(trial: &mut dyn Trial, mut low: f64, mut high: f64) -> Result<f64, Error> {
    while high - low > RESOLUTION * (1.0 + SAME) {
        let middle = (low + high) / 2.0;
        if trial.meets(middle)? {
            high = middle;
        } else {
            low = middle;
        }
    }
    Ok(high)
}

/// Raises a bracket's top from `top` until the constraint is met there: a top that misses
/// moves up by `step`, and the step doubles, never past `most`, where a miss is an error.
/// Returns the top that meets and the last top that missed, if any.
pub fn raise_top(trial: &mut dyn Trial, mut top: f64, mut step: f64, most: f64) -> Result<(f64, Option<f64>), Error> {
    let mut missed = None;
    while !trial.meets(top)? {
        if top >= most {
            return Err(Error::new(format!("the constraint is not met at the bracket's top, {:.1} ps", most * 1e12)));
        }
        missed = Some(top);
        top = (top + step).min(most);
        step *= 2.0;
    }
    Ok((top, missed))
}

/// As `bisect`, from a bracket of `spread` on either side of `guess`. An end that does not hold
/// moves out by a doubling step until it does, never past `missed` or `met`; an end of those
/// that does not hold is the same error as in `bisect`.
pub fn bisect_near(trial: &mut dyn Trial, guess: f64, spread: f64, missed: f64, met: f64) -> Result<f64, Error> {
    if missed >= met || spread <= 0.0 {
        return Err(Error::new(format!("the bracket {missed:e} to {met:e} s around {guess:e} s is empty")));
    }
    // raise the top until it meets; a top that misses is the bottom
    let (mut high, below) = raise_top(trial, (guess + spread).clamp(missed, met), 2.0 * spread, met)?;
    if let Some(below) = below {
        return narrow(trial, below, high);
    }

    // lower the bottom until it misses
    let mut low = (guess - spread).clamp(missed, met);
    let mut step = spread;
    loop {
        if low < high && !trial.meets(low)? {
            break;
        }
        if low <= missed {
            return Err(Error::new(format!("the constraint is met at the bracket's bottom, {:.1} ps", missed * 1e12)));
        }
        high = high.min(low);
        step *= 2.0;
        low = (low - step).max(missed);
    }
    narrow(trial, low, high)
}

/// The worse of two constraints: the larger, which asks more of the data's timing.
pub fn worse(a: f64, b: f64) -> f64 {
    a.max(b)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    /// Meets from `edge` s on, and keeps the offsets that it ran.
    pub(crate) struct Step {
        pub edge: f64,
        pub runs: Vec<f64>,
    }

    impl Step {
        pub fn at(edge: f64) -> Step {
            Step { edge, runs: Vec::new() }
        }
    }

    impl Trial for Step {
        fn meets(&mut self, offset: f64) -> Result<bool, Error> {
            self.runs.push(offset);
            Ok(offset >= self.edge)
        }
    }

    #[test]
    fn a_push_out_of_exactly_its_share_meets_and_one_a_tenth_of_a_percent_past_misses() {
        let ample = 612.3e-12;
        assert!(within_push_out(Some(ample * 1.10), ample, PUSH_OUT));
        assert!(within_push_out(Some(ample), ample, PUSH_OUT));
        assert!(!within_push_out(Some(ample * 1.101), ample, PUSH_OUT));
        assert!(!within_push_out(None, ample, PUSH_OUT));
        assert!(within_push_out(Some(ample * 1.05), ample, SETUP_PUSH_OUT));
        assert!(!within_push_out(Some(ample * 1.051), ample, SETUP_PUSH_OUT));
        assert!(!within_push_out(None, ample, SETUP_PUSH_OUT));
    }

    #[test]
    fn a_window_under_the_ramp_is_refused_and_one_exactly_at_it_is_kept() {
        let ramp = 0.5e-9 / 0.6;
        // a setup of 591.4 ps with the hold that fills the ramp, either way round
        for (setup, hold) in [(591.4e-12, ramp - 591.4e-12), (ramp - 591.4e-12, 591.4e-12), (ramp + 79.6e-12, -79.6e-12)] {
            assert!(full_window(setup, hold, ramp).is_ok(), "{setup:e} {hold:e}");
            let error = full_window(setup, hold - 0.1e-12, ramp).unwrap_err().to_string();
            assert!(error.contains("under the data edge's ramp"), "{error}");
        }
        // the first draft's pair at tt, 0.5 ns slews: 33.2 ps under an 833.3 ps ramp
        assert!(full_window(173.1e-12, -139.9e-12, ramp).is_err());
    }

    #[test]
    fn bisects_to_one_ps_and_a_bracket_just_past_it_runs_once_more() {
        let mut step = Step::at(437.25e-12);
        let found = bisect(&mut step, -500e-12, 1500e-12).unwrap();
        assert!(found >= 437.25e-12 && found - 437.25e-12 <= 1e-12, "{found:e}");
        // 2 ns in halves down to 1 ps: 11 halvings, after the two ends
        assert_eq!(step.runs.len(), 2 + 11);
        // a bracket of exactly 1 ps is done after its ends, one of 1.001 ps halves once
        let mut exact = Step::at(0.5e-12);
        assert_eq!(bisect(&mut exact, 0.0, 1e-12).unwrap(), 1e-12);
        assert_eq!(exact.runs.len(), 2);
        let mut past = Step::at(0.6e-12);
        bisect(&mut past, 0.0, 1.001e-12).unwrap();
        assert_eq!(past.runs.len(), 3);
    }

    #[test]
    fn a_bracket_that_does_not_hold_the_constraint_is_refused() {
        let mut late = Step::at(2e-9);
        assert!(bisect(&mut late, 0.0, 1e-9).unwrap_err().to_string().contains("not met at the bracket's top"));
        let mut early = Step::at(-1e-9);
        assert!(bisect(&mut early, 0.0, 1e-9).unwrap_err().to_string().contains("met at the bracket's bottom"));
        assert!(bisect(&mut early, 1e-9, 1e-9).is_err());
    }

    #[test]
    fn a_bracket_near_a_guess_ends_within_one_ps_of_the_edge_wherever_the_guess_stands() {
        let edge = -612.37e-12;
        for guess in [edge, edge + 3e-12, edge - 40e-12, edge + 400e-12, edge - 2e-9, 5e-9, -5e-9] {
            let mut trial = Step { edge, runs: Vec::new() };
            let found = bisect_near(&mut trial, guess, 16e-12, -3e-9, 2e-9).unwrap();
            assert!(found >= edge && found - edge <= RESOLUTION * (1.0 + SAME), "guess {guess:e}: {found:e}");
            let mut full = Step { edge, runs: Vec::new() };
            let wide = bisect(&mut full, -3e-9, 2e-9).unwrap();
            assert!((found - wide).abs() <= RESOLUTION, "guess {guess:e}: {found:e} against {wide:e}");
        }
        let mut near = Step { edge, runs: Vec::new() };
        bisect_near(&mut near, edge + 3e-12, 16e-12, -3e-9, 2e-9).unwrap();
        let mut full = Step { edge, runs: Vec::new() };
        bisect(&mut full, -3e-9, 2e-9).unwrap();
        assert!(near.runs.len() < full.runs.len() / 2 + 2, "{} runs near the guess against {}", near.runs.len(), full.runs.len());
    }

    #[test]
    fn a_bracket_near_a_guess_that_cannot_hold_is_refused() {
        let mut never = Step::at(3e-9);
        let error = bisect_near(&mut never, 0.0, 16e-12, -3e-9, 2e-9).unwrap_err().to_string();
        assert!(error.contains("not met at the bracket's top"), "{error}");
        let mut always = Step::at(-4e-9);
        let error = bisect_near(&mut always, 0.0, 16e-12, -3e-9, 2e-9).unwrap_err().to_string();
        assert!(error.contains("met at the bracket's bottom"), "{error}");
        let mut any = Step::at(0.0);
        assert!(bisect_near(&mut any, 0.0, 16e-12, 1e-9, 1e-9).is_err());
        assert!(bisect_near(&mut any, 0.0, 0.0, -1e-9, 1e-9).is_err());
    }

    #[test]
    fn a_top_rises_by_doubling_steps_to_its_limit_and_a_miss_there_is_refused() {
        // tops at 2, 4, 8 and 16 ns: an edge at the limit meets there, one past it is refused
        let mut trial = Step::at(16e-9);
        assert_eq!(raise_top(&mut trial, 2e-9, 2e-9, 16e-9).unwrap(), (16e-9, Some(8e-9)));
        assert_eq!(trial.runs, vec![2e-9, 4e-9, 8e-9, 16e-9]);
        let mut trial = Step::at(16.001e-9);
        assert!(raise_top(&mut trial, 2e-9, 2e-9, 16e-9).unwrap_err().to_string().contains("not met at the bracket's top"));
        // a top that meets at once has no missed top, and a step past the limit stops there
        let mut trial = Step::at(1e-9);
        assert_eq!(raise_top(&mut trial, 2e-9, 2e-9, 16e-9).unwrap(), (2e-9, None));
        let mut trial = Step::at(9e-9);
        assert_eq!(raise_top(&mut trial, 6e-9, 5e-9, 10e-9).unwrap(), (10e-9, Some(6e-9)));
    }

    #[test]
    fn the_worse_constraint_wins_in_either_order() {
        assert_eq!(worse(-59.5e-12, 102.0e-12), 102.0e-12);
        assert_eq!(worse(102.0e-12, -59.5e-12), 102.0e-12);
        assert_eq!(worse(-93.8e-12, -59.5e-12), -59.5e-12);
        assert_eq!(worse(-59.5e-12, -93.8e-12), -59.5e-12);
    }
}
