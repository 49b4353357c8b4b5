use std::fmt::Write as _;

use anyhow::{anyhow, bail, Result};

use crate::char::{self, Waves, MIDDLE};

// EDGES

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Crossing {
    pub at: f64,
    pub rising: bool,
}

// Every crossing of a level within [from, to], in time order. A sample that
// sits exactly on the level counts as above it, so crossings always alternate.
pub fn crossings(time: &[f64], values: &[f64], level: f64, from: f64, to: f64) -> Vec<Crossing> {
    let mut found = vec![];
    for k in 1..time.len().min(values.len()) {
        let (a, b) = (values[k - 1] - level, values[k] - level);
        let rising = a < 0.0 && b >= 0.0;
        let falling = a >= 0.0 && b < 0.0;
        if !(rising || falling) {
            continue;
        }
        let at = time[k - 1] + (time[k] - time[k - 1]) * a / (a - b);
        if at >= from && at <= to {
            found.push(Crossing { at, rising });
        }
    }
    found
}

// One clock edge and what the output did before the next one
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Launch {
    pub clock: f64,
    pub output: Option<Crossing>,
}

impl Launch {
    pub fn delay(&self) -> Option<f64> {
        self.output.map(|c| c.at - self.clock)
    }
}

// The rising clock edges are looked for within half a ramp-and-a-bit of where
// the bench put them, so a deck and a reader that disagree on the schedule
// fail instead of pairing the wrong edges.
pub fn launches(waves: &Waves, clock: &str, output: &str, vdd: f64, schedule: &[f64], slew: f64, stop: f64) -> Result<Vec<Launch>> {
    launches_after(waves, clock, output, vdd, schedule, slew, stop, 0.0)
}

// As launches, with every output window moved later by `lag`. A registered
// cell clocked faster than its own clock-to-output delay puts each edge on the
// output after the next clock edge, so its bench centres the windows on that
// delay instead of starting them at the clock.
#[allow(clippy::too_many_arguments)]
pub fn launches_after(waves: &Waves, clock: &str, output: &str, vdd: f64, schedule: &[f64], slew: f64, stop: f64, lag: f64) -> Result<Vec<Launch>> {
    if !(lag.is_finite() && lag >= 0.0) {
        bail!("the output windows' lag of {lag:e} s is not zero or more");
    }
    if schedule.is_empty() {
        bail!("no clock edges to look for");
    }
    let level = vdd * MIDDLE;
    let window = char::ramp(slew);
    let clock_edges = crossings(&waves.time, waves.column(clock)?, level, 0.0, stop);
    let output_edges = crossings(&waves.time, waves.column(output)?, level, 0.0, stop);

    let mut found = vec![];
    for (k, planned) in schedule.iter().enumerate() {
        let near: Vec<&Crossing> = clock_edges.iter().filter(|c| c.rising && (c.at - planned).abs() <= window).collect();
        let edge = match near.as_slice() {
            [one] => one.at,
            [] => bail!("{clock} has no rising edge near {:.3} ns", planned * 1e9),
            _ => bail!("{clock} crosses 50 % {} times near {:.3} ns", near.len(), planned * 1e9),
        };
        let next = schedule.get(k + 1).map(|t| t - window + lag).unwrap_or(stop);
        let after: Vec<Crossing> = output_edges.iter().filter(|c| c.at > edge + lag && c.at <= next).copied().collect();
        let output_edge = match after.as_slice() {
            [] => None,
            [one] => Some(*one),
            _ => bail!("{output} crosses 50 % {} times after the clock edge at {:.3} ns, a glitch", after.len(), edge * 1e9),
        };
        found.push(Launch { clock: edge, output: output_edge });
    }

    let first = found[0].clock;
    if let Some(early) = output_edges.iter().find(|c| c.at <= first + lag) {
        bail!("{output} crosses 50 % at {:.3} ns, before the first clock edge's window", early.at * 1e9);
    }
    Ok(found)
}

// Each launch against the bench's plan: None where the stored value stays,
// else the direction of the output's edge.
pub fn captured(found: &[Launch], expected: &[Option<bool>], output: &str) -> Result<()> {
    if found.len() != expected.len() {
        bail!("{} clock edges found against {} planned", found.len(), expected.len());
    }
    for (launch, plan) in found.iter().zip(expected) {
        let at = launch.clock * 1e9;
        match (launch.output, plan) {
            (None, None) => {}
            (Some(edge), Some(rising)) if edge.rising == *rising => {}
            (None, Some(rising)) => bail!("{output} did not {} after the clock edge at {at:.3} ns", if *rising { "rise" } else { "fall" }),
            (Some(edge), _) => bail!("{output} {} after the clock edge at {at:.3} ns, which should not move it that way", if edge.rising { "rose" } else { "fell" }),
        }
    }
    Ok(())
}

// delays by the output's polarity: rises, falls
pub fn by_polarity(found: &[Launch]) -> (Vec<f64>, Vec<f64>) {
    let (mut rises, mut falls) = (vec![], vec![]);
    for launch in found {
        if let (Some(edge), Some(delay)) = (launch.output, launch.delay()) {
            if edge.rising { &mut rises } else { &mut falls }.push(delay);
        }
    }
    (rises, falls)
}

// SPREAD
// peak to peak of each polarity, the worse one taken

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Spread {
    pub rise: f64,
    pub fall: f64,
}

impl Spread {
    pub fn of(rises: &[f64], falls: &[f64], needed: usize) -> Result<Spread> {
        let one = |values: &[f64], name: &str| -> Result<f64> {
            if values.len() < needed.max(2) {
                bail!("{} {name} edges, too few for a spread of {} or more", values.len(), needed.max(2));
            }
            if values.iter().any(|v| !(v.is_finite() && *v > 0.0)) {
                bail!("a {name} delay is not a positive number");
            }
            let high = values.iter().cloned().fold(f64::MIN, f64::max);
            let low = values.iter().cloned().fold(f64::MAX, f64::min);
            Ok(high - low)
        };
        Ok(Spread { rise: one(rises, "rising")?, fall: one(falls, "falling")? })
    }

    // ties go to the rise
    pub fn worst(&self) -> (f64, &'static str) {
        if self.fall > self.rise {
            (self.fall, "fall")
        } else {
            (self.rise, "rise")
        }
    }
}

pub fn mean(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        bail!("no delays to average");
    }
    Ok(values.iter().sum::<f64>() / values.len() as f64)
}

// STIMULUS

// input edges at given 50 % times with the char ramp, from a starting level
pub fn pwl(changes: &[(f64, bool)], first_high: bool, slew: f64) -> String {
    let ramp = char::ramp(slew);
    let level = |high: bool| if high { "{vdd}" } else { "0" };
    let mut high = first_high;
    let mut words = vec![format!("0 {}", level(high))];
    for &(at, to_high) in changes {
        if to_high == high {
            continue;
        }
        words.push(format!("{:.6e} {}", at - ramp / 2.0, level(high)));
        words.push(format!("{:.6e} {}", at + ramp / 2.0, level(to_high)));
        high = to_high;
    }
    format!("pwl({})", words.join(" "))
}

// the stored value after each clock edge, against the value before: None
// where it stays
pub fn expected(bits: &[bool], before: bool) -> Vec<Option<bool>> {
    let mut stored = before;
    bits.iter()
        .map(|&bit| {
            let change = (bit != stored).then_some(bit);
            stored = bit;
            change
        })
        .collect()
}

// REPORT

// as C's %e, which ngspice also prints
pub fn scientific(value: f64) -> String {
    let text = format!("{value:.6e}");
    let (mantissa, exponent) = text.split_once('e').unwrap();
    let exponent: i32 = exponent.parse().unwrap();
    let sign = if exponent < 0 { '-' } else { '+' };
    format!("{mantissa}e{sign}{:02}", exponent.abs())
}

pub fn figure(out: &mut String, name: &str, value: f64) -> Result<()> {
    if !value.is_finite() {
        return Err(anyhow!("{name} is not a finite number"));
    }
    writeln!(out, "{name} = {}", scientific(value)).unwrap();
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn waves(columns: &[(&str, Vec<f64>)], time: Vec<f64>) -> Waves {
        let mut names = vec!["time".to_string()];
        names.extend(columns.iter().map(|(n, _)| n.to_string()));
        Waves { names, time, columns: columns.iter().map(|(_, c)| c.clone()).collect() }
    }

    // a ramp from one level to another between two times, sampled every 10 ps
    fn trace(stop: f64, edges: &[(f64, f64, f64)], start: f64) -> (Vec<f64>, Vec<f64>) {
        let mut time = vec![];
        let mut values = vec![];
        let steps = (stop / 10e-12).round() as usize;
        for k in 0..=steps {
            let t = k as f64 * 10e-12;
            let mut v = start;
            for &(from, to, level) in edges {
                if t >= to {
                    v = level;
                } else if t > from {
                    v = v + (level - v) * (t - from) / (to - from);
                }
            }
            time.push(t);
            values.push(v);
        }
        (time, values)
    }

    #[test]
    fn crossings_of_a_known_wave_are_found_in_order() {
        // rises through 0.6 V at 1.5 ns, falls through it at 4.25 ns
        let (time, values) = trace(6e-9, &[(1e-9, 2e-9, 1.2), (4e-9, 4.5e-9, 0.0)], 0.0);
        let found = crossings(&time, &values, 0.6, 0.0, 6e-9);
        assert_eq!(found.len(), 2);
        assert!(found[0].rising && !found[1].rising);
        assert!((found[0].at - 1.5e-9).abs() < 1e-13, "{}", found[0].at);
        assert!((found[1].at - 4.25e-9).abs() < 1e-13, "{}", found[1].at);
        assert_eq!(crossings(&time, &values, 0.6, 2e-9, 6e-9).len(), 1);
    }

    #[test]
    fn a_sample_on_the_level_makes_one_crossing_each_way() {
        let time = vec![0.0, 1.0, 2.0, 3.0];
        let values = vec![0.0, 0.6, 0.0, 0.0];
        let found = crossings(&time, &values, 0.6, 0.0, 3.0);
        assert_eq!(found, vec![Crossing { at: 1.0, rising: true }, Crossing { at: 1.0, rising: false }]);
    }

    fn clocked() -> Waves {
        // clock rises at 1, 5 and 9 ns; the output rises 0.4 ns after the first
        // and falls 0.5 ns after the third
        let (time, clock) = trace(12e-9, &[(0.875e-9, 1.125e-9, 1.2), (3e-9, 3.25e-9, 0.0), (4.875e-9, 5.125e-9, 1.2), (7e-9, 7.25e-9, 0.0), (8.875e-9, 9.125e-9, 1.2)], 0.0);
        let (_, output) = trace(12e-9, &[(1.3e-9, 1.5e-9, 1.2), (9.4e-9, 9.6e-9, 0.0)], 0.0);
        waves(&[("v(clk)", clock), ("v(pad)", output)], time)
    }

    #[test]
    fn launches_pair_each_clock_edge_with_its_output_edge() {
        let found = launches(&clocked(), "v(clk)", "v(pad)", 1.2, &[1e-9, 5e-9, 9e-9], 0.15e-9, 12e-9).unwrap();
        assert_eq!(found.len(), 3);
        assert!((found[0].delay().unwrap() - 0.4e-9).abs() < 1e-13);
        assert_eq!(found[1].output, None);
        assert!((found[2].delay().unwrap() - 0.5e-9).abs() < 1e-13);
        assert!(!found[2].output.unwrap().rising);
        captured(&found, &[Some(true), None, Some(false)], "PAD").unwrap();
    }

    // The first output edge comes 0.4 ns after its clock edge: a lag of 0.3 ns
    // keeps it, one of 0.5 ns puts it before the first window.
    #[test]
    fn a_lag_moves_every_output_window() {
        let found = launches_after(&clocked(), "v(clk)", "v(pad)", 1.2, &[1e-9, 5e-9, 9e-9], 0.15e-9, 12e-9, 0.3e-9).unwrap();
        assert!((found[0].delay().unwrap() - 0.4e-9).abs() < 1e-13);
        assert!((found[2].delay().unwrap() - 0.5e-9).abs() < 1e-13);
        let text = launches_after(&clocked(), "v(clk)", "v(pad)", 1.2, &[1e-9, 5e-9, 9e-9], 0.15e-9, 12e-9, 0.5e-9).unwrap_err().to_string();
        assert!(text.contains("before the first clock edge's window"), "{text}");
        assert!(launches_after(&clocked(), "v(clk)", "v(pad)", 1.2, &[1e-9], 0.15e-9, 12e-9, -1e-12).is_err());
    }

    // A clock every nanosecond and an output 1.3 ns after the first and third
    // clock edges: without a lag each edge pairs with the following clock edge.
    #[test]
    fn a_lag_pairs_edges_that_come_after_the_next_clock_edge() {
        let (time, clock) = trace(
            6e-9,
            &[(0.875e-9, 1.125e-9, 1.2), (1.375e-9, 1.625e-9, 0.0), (1.875e-9, 2.125e-9, 1.2), (2.375e-9, 2.625e-9, 0.0), (2.875e-9, 3.125e-9, 1.2), (3.375e-9, 3.625e-9, 0.0)],
            0.0,
        );
        let (_, output) = trace(6e-9, &[(2.2e-9, 2.4e-9, 1.2), (4.2e-9, 4.4e-9, 0.0)], 0.0);
        let waves = waves(&[("v(clk)", clock), ("v(pad)", output)], time);
        let plan = [Some(true), None, Some(false)];
        let found = launches(&waves, "v(clk)", "v(pad)", 1.2, &[1e-9, 2e-9, 3e-9], 0.15e-9, 6e-9).unwrap();
        assert!(captured(&found, &plan, "PAD").is_err());
        let found = launches_after(&waves, "v(clk)", "v(pad)", 1.2, &[1e-9, 2e-9, 3e-9], 0.15e-9, 6e-9, 0.925e-9).unwrap();
        captured(&found, &plan, "PAD").unwrap();
        assert!((found[0].delay().unwrap() - 1.3e-9).abs() < 1e-13 && (found[2].delay().unwrap() - 1.3e-9).abs() < 1e-13);
    }

    #[test]
    fn a_wrong_or_missing_capture_fails() {
        let found = launches(&clocked(), "v(clk)", "v(pad)", 1.2, &[1e-9, 5e-9, 9e-9], 0.15e-9, 12e-9).unwrap();
        let missed = captured(&found, &[Some(true), Some(false), Some(false)], "PAD").unwrap_err().to_string();
        assert!(missed.contains("did not fall"), "{missed}");
        let wrong = captured(&found, &[Some(false), None, Some(false)], "PAD").unwrap_err().to_string();
        assert!(wrong.contains("rose"), "{wrong}");
        assert!(captured(&found, &[Some(true), None], "PAD").is_err());
    }

    #[test]
    fn a_schedule_off_the_clock_fails() {
        let text = launches(&clocked(), "v(clk)", "v(pad)", 1.2, &[1e-9, 6e-9], 0.15e-9, 12e-9).unwrap_err().to_string();
        assert!(text.contains("no rising edge near 6.000 ns"), "{text}");
        assert!(launches(&clocked(), "v(clk)", "v(nothing)", 1.2, &[1e-9], 0.15e-9, 12e-9).is_err());
    }

    #[test]
    fn a_glitch_after_a_clock_edge_fails() {
        let (time, clock) = trace(6e-9, &[(0.875e-9, 1.125e-9, 1.2)], 0.0);
        let (_, output) = trace(6e-9, &[(1.3e-9, 1.5e-9, 1.2), (2e-9, 2.2e-9, 0.0), (3e-9, 3.2e-9, 1.2)], 0.0);
        let text = launches(&waves(&[("v(clk)", clock), ("v(pad)", output)], time), "v(clk)", "v(pad)", 1.2, &[1e-9], 0.15e-9, 6e-9)
            .unwrap_err()
            .to_string();
        assert!(text.contains("3 times"), "{text}");
    }

    #[test]
    fn an_output_edge_before_the_first_clock_fails() {
        let (time, clock) = trace(6e-9, &[(2.875e-9, 3.125e-9, 1.2)], 0.0);
        let (_, output) = trace(6e-9, &[(1e-9, 1.2e-9, 1.2), (3.3e-9, 3.5e-9, 0.0)], 0.0);
        let text = launches(&waves(&[("v(clk)", clock), ("v(pad)", output)], time), "v(clk)", "v(pad)", 1.2, &[3e-9], 0.15e-9, 6e-9)
            .unwrap_err()
            .to_string();
        assert!(text.contains("before the first clock edge"), "{text}");
    }

    #[test]
    fn spread_takes_the_worse_polarity_in_either_order() {
        let wide = [1.0e-9, 1.004e-9, 1.001e-9];
        let narrow = [0.9e-9, 0.901e-9, 0.9005e-9];
        let first = Spread::of(&wide, &narrow, 3).unwrap();
        let (value, polarity) = first.worst();
        assert!((value - 4e-12).abs() < 1e-18 && polarity == "rise");
        let second = Spread::of(&narrow, &wide, 3).unwrap();
        let (value, polarity) = second.worst();
        assert!((value - 4e-12).abs() < 1e-18 && polarity == "fall");
    }

    #[test]
    fn too_few_edges_of_either_polarity_fail() {
        let three = [1e-9, 1.1e-9, 1.2e-9];
        let two = [1e-9, 1.1e-9];
        assert!(Spread::of(&three, &three, 3).is_ok());
        let text = Spread::of(&three, &two, 3).unwrap_err().to_string();
        assert!(text.contains("2 falling edges"), "{text}");
        let text = Spread::of(&two, &three, 3).unwrap_err().to_string();
        assert!(text.contains("2 rising edges"), "{text}");
        assert!(Spread::of(&[1e-9, -1e-9, 1e-9], &three, 3).is_err());
    }

    #[test]
    fn expected_launches_follow_the_stored_value() {
        assert_eq!(expected(&[false, true, true, false], false), vec![None, Some(true), None, Some(false)]);
        assert_eq!(expected(&[true], true), vec![None]);
    }

    #[test]
    fn pwl_ramps_each_change_about_its_time() {
        let text = pwl(&[(2e-9, true), (3e-9, true), (5e-9, false)], false, 0.15e-9);
        assert_eq!(text, "pwl(0 0 1.875000e-9 0 2.125000e-9 {vdd} 4.875000e-9 {vdd} 5.125000e-9 0)");
    }
}
