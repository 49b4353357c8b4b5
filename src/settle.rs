use std::fmt::Write as _;
use std::path::Path;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};
use serde_json::{json, Value};

use crate::char::{self, Cell, Form, Waves, MIDDLE};
use crate::corner::Corner;
use crate::datasheet;
use crate::launch::{self, Launch, Spread};
use crate::spice;

// SCHEDULES
// The settled run times one rise and one fall of PAD with data that settled
// 3 ns or more before the clock, as the timing bench does. Each probe then
// runs CLK at the bit rate from 5 ns on with D carrying four low bits and one
// whole PRBS7 sequence, every bit set up half a period before its clock edge.

pub const SLEW: f64 = 0.15e-9;
const RELEASE: f64 = 0.5e-9; // RESET_B rises
const SETTLED_DATA: [f64; 2] = [2e-9, 12e-9];
const SETTLED_CLOCK: [f64; 2] = [5e-9, 20e-9];
const SETTLED_HIGH: f64 = 5e-9;
const SETTLED_STOP: f64 = 30e-9;
const PATTERN_START: f64 = 5e-9;
const LEAD_BITS: usize = 4;
const TAIL: f64 = 5e-9;
const MAX_STEP: f64 = 100e-12;
const FLAT: f64 = 10e-12; // CLK's shortest stay at either level

// The probes' bit periods run in a geometric series between these multiples
// of the settled clock-to-PAD delay. The shortest stays at the bench's own
// floor where that is longer (on fast devices).
pub const PROBES: usize = 7;
pub const SHORTEST_SHARE: f64 = 0.6;
pub const LONGEST_SHARE: f64 = 1.5;

#[derive(Clone, Debug)]
pub struct Schedule {
    pub period: f64,
    pub clock: Vec<f64>, // rising CLK edges
    pub high: f64,       // CLK high time
    pub data: Vec<(f64, bool)>,
    pub expected: Vec<Option<bool>>,
    pub stop: f64,
}

pub fn settled_schedule() -> Schedule {
    Schedule {
        period: SETTLED_CLOCK[1] - SETTLED_CLOCK[0],
        clock: SETTLED_CLOCK.to_vec(),
        high: SETTLED_HIGH,
        data: vec![(SETTLED_DATA[0], true), (SETTLED_DATA[1], false)],
        expected: vec![Some(true), Some(false)],
        stop: SETTLED_STOP,
    }
}

// CLK's ramps must not meet within a period, since ngspice takes a PWL
// source whose time points repeat with a warning only. The first bit's data
// edge must come after RESET_B's release.
pub fn shortest_period() -> f64 {
    2.0 * (char::ramp(SLEW) + FLAT)
}

pub fn pattern_schedule(period: f64) -> Result<Schedule> {
    let ramp = char::ramp(SLEW);
    let shortest = shortest_period();
    let longest = 2.0 * (PATTERN_START - RELEASE - ramp);
    if !(period.is_finite() && period >= shortest && period <= longest) {
        bail!("a bit period of {period:e} s lies outside the probe's {:.2} to {:.2} ns", shortest * 1e9, longest * 1e9);
    }
    let mut bits = vec![false; LEAD_BITS];
    bits.extend(datasheet::prbs7());
    let clock: Vec<f64> = (0..bits.len()).map(|k| PATTERN_START + k as f64 * period).collect();
    let data = clock.iter().zip(&bits).map(|(at, bit)| (at - period / 2.0, *bit)).collect();
    let stop = clock[clock.len() - 1] + period + TAIL;
    Ok(Schedule { period, high: period / 2.0, data, expected: launch::expected(&bits, false), clock, stop })
}

impl Schedule {
    fn clock_pwl(&self) -> String {
        let changes: Vec<(f64, bool)> = self.clock.iter().flat_map(|at| [(*at, true), (at + self.high, false)]).collect();
        launch::pwl(&changes, false, SLEW)
    }

    // launches of each polarity that the pattern holds: rises, falls
    pub fn counts(&self) -> (usize, usize) {
        let rises = self.expected.iter().filter(|e| **e == Some(true)).count();
        let falls = self.expected.iter().filter(|e| **e == Some(false)).count();
        (rises, falls)
    }
}

pub fn periods(settled: f64) -> Result<Vec<f64>> {
    if !(settled.is_finite() && settled > 0.0) {
        bail!("the settled clock-to-PAD delay {settled:e} s is not a positive number");
    }
    let shortest = (SHORTEST_SHARE * settled).max(shortest_period());
    let longest = LONGEST_SHARE * settled;
    if longest <= shortest {
        bail!("a settled clock-to-PAD delay of {:.1} ps leaves no grid above the bench's shortest period", settled * 1e12);
    }
    let step = (longest / shortest).powf(1.0 / (PROBES - 1) as f64);
    Ok((0..PROBES).map(|k| shortest * step.powi(k as i32)).collect())
}

// Each launch's output window is one bit period less a clock ramp, centred
// on the settled clock-to-PAD delay, or starting at the clock when the period
// is long enough for that.
pub fn lag(settled: f64, period: f64) -> f64 {
    (settled - (period - char::ramp(SLEW)) / 2.0).max(0.0)
}

// DECKS

pub fn deck(cell: &Cell, corner: &Corner, netlist: &Path, schedule: &Schedule) -> String {
    let mut deck = char::deck_head(
        &format!("shoreflop settle: {} at {}, bit period {:.4} ns", cell.name, corner.label(), schedule.period * 1e9),
        corner,
        netlist,
    );
    writeln!(deck, "vr reset_b 0 {}", launch::pwl(&[(RELEASE, true)], false, SLEW)).unwrap();
    writeln!(deck, "vd d 0 {}", launch::pwl(&schedule.data, false, SLEW)).unwrap();
    writeln!(deck, "vc clk 0 {}", schedule.clock_pwl()).unwrap();
    writeln!(deck, "x1 {} {}", cell.ports(), cell.name).unwrap();
    writeln!(deck, "cl pad 0 {:e}", cell.rated_load).unwrap();
    deck.push_str(".end\n");
    deck
}

fn script(label: &str, tag: &str, stop: f64) -> String {
    let mut out = format!("* shoreflop settle session, {label}\n.control\nset wr_singlescale\nset wr_vecnames\n");
    writeln!(out, "source {tag}.cir").unwrap();
    char::transient(&mut out, tag, stop, MAX_STEP, "v(clk) v(pad)");
    out.push_str("quit\n.endc\n.end\n");
    out
}

// MEASURES

// The bench's own clock and supply must be as planned, or the run is void
fn sound(waves: &Waves, schedule: &Schedule, vdd: f64) -> Result<()> {
    char::reached(waves, schedule.stop)?;
    waves.column("v(pad)")?;
    let rising = launch::crossings(&waves.time, waves.column("v(clk)")?, vdd * MIDDLE, 0.0, schedule.stop).iter().filter(|c| c.rising).count();
    if rising != schedule.clock.len() {
        bail!("CLK rises {rising} times, where the bench plans {}", schedule.clock.len());
    }
    let high = waves.value_at("v(clk)", schedule.clock[0] + schedule.high / 2.0)?;
    if (high - vdd).abs() > 1e-3 {
        bail!("the clock stands at {high:.4} V, not at the VDD of {vdd:.4} V that the reader was given");
    }
    Ok(())
}

// settled clock-to-PAD: rise, fall
pub fn settled(waves: &Waves, vdd: f64) -> Result<(f64, f64)> {
    let schedule = settled_schedule();
    sound(waves, &schedule, vdd)?;
    let found = launch::launches(waves, "v(clk)", "v(pad)", vdd, &schedule.clock, SLEW, schedule.stop)?;
    launch::captured(&found, &schedule.expected, "PAD")?;
    match (found[0].delay(), found[1].delay()) {
        (Some(rise), Some(fall)) if rise > 0.0 && fall > 0.0 => Ok((rise, fall)),
        _ => bail!("the settled launches have no positive delays"),
    }
}

#[derive(Clone, Debug, PartialEq)]
pub enum Verdict {
    Settled(Spread),
    Failed(String), // a wrong, missing, early or glitching PAD edge
}

// A PAD edge that pairs with no launch (between two windows) fails as a glitch does.
pub fn verdict(waves: &Waves, schedule: &Schedule, settled: f64, vdd: f64) -> Result<Verdict> {
    sound(waves, schedule, vdd)?;
    let lag = lag(settled, schedule.period);
    let paired = launch::launches_after(waves, "v(clk)", "v(pad)", vdd, &schedule.clock, SLEW, schedule.stop, lag)
        .and_then(|found| launch::captured(&found, &schedule.expected, "PAD").map(|()| found));
    let found: Vec<Launch> = match paired {
        Ok(found) => found,
        Err(error) => return Ok(Verdict::Failed(format!("{error:#}"))),
    };
    let crossed = launch::crossings(&waves.time, waves.column("v(pad)")?, vdd * MIDDLE, 0.0, schedule.stop).len();
    let launched = found.iter().filter(|l| l.output.is_some()).count();
    if crossed != launched {
        return Ok(Verdict::Failed(format!("PAD crosses 50 % {crossed} times, of which {launched} pair with a launch")));
    }
    let (rises, falls) = launch::by_polarity(&found);
    let (needed_rises, needed_falls) = schedule.counts();
    Ok(Verdict::Settled(Spread::of(&rises, &falls, needed_rises.min(needed_falls))?))
}

// RUNS

#[derive(Clone, Debug, PartialEq)]
pub struct Probe {
    pub period: f64,
    pub verdict: Verdict,
    pub points: u64,
    pub seconds: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub rise: f64,
    pub fall: f64,
    pub probes: Vec<Probe>,
    pub points: u64,
    pub seconds: f64, // of one core, every run together
}

struct Job {
    name: String,
    tag: String,
    schedule: Schedule,
    files: Vec<(String, String)>,
}

fn job(cell: &Cell, corner: &Corner, netlist: &Path, tag: &str, schedule: Schedule) -> Job {
    let name = format!("settle_{}_{}_{tag}", cell.name, corner.name);
    let files = vec![(format!("{tag}.cir"), deck(cell, corner, netlist, &schedule))];
    Job { name, tag: tag.to_string(), schedule, files }
}

// one session a job, `workers` at a time: waves, time points, seconds
fn run_jobs(jobs: &[Job], runs: &Path, workers: usize) -> Vec<Result<(Waves, u64, f64)>> {
    let next = AtomicUsize::new(0);
    let slots: Vec<Mutex<Option<Result<(Waves, u64, f64)>>>> = jobs.iter().map(|_| Mutex::new(None)).collect();
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(jobs.len().max(1)) {
            scope.spawn(|| loop {
                let k = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(k) else { break };
                let started = Instant::now();
                let result = spice::session(runs, &job.name, &script(&job.name, &job.tag, job.schedule.stop), &job.files).and_then(|session| {
                    let counts = char::point_lines(&session.log)?;
                    let waves = char::read_waves(&session.dir, &job.tag, &counts)?;
                    let points = waves.time.len() as u64;
                    Ok((waves, points, started.elapsed().as_secs_f64()))
                });
                *slots[k].lock().unwrap() = Some(result.with_context(|| job.name.clone()));
            });
        }
    });
    slots
        .into_iter()
        .zip(jobs)
        .map(|(slot, job)| slot.into_inner().unwrap().unwrap_or_else(|| Err(anyhow!("{} never ran", job.name))))
        .collect()
}

pub fn run(cell: &Cell, corner: &Corner, netlist: &Path, runs: &Path, workers: usize) -> Result<Figures> {
    if !(cell.form == Form::FlipFlop && cell.staged) {
        bail!("{} has no stage driving PAD, so it has no settling rate", cell.name);
    }
    let vdd = corner.vdd;

    // settled delays
    let first = [job(cell, corner, netlist, "settled", settled_schedule())];
    let (waves, mut points, mut seconds) = run_jobs(&first, runs, 1).pop().unwrap()?;
    let (rise, fall) = settled(&waves, vdd).with_context(|| first[0].name.clone())?;
    drop(waves);

    // PRBS7 over the grid
    let middle = (rise + fall) / 2.0;
    let mut jobs = vec![];
    for (k, period) in periods(middle)?.into_iter().enumerate() {
        jobs.push(job(cell, corner, netlist, &format!("prbs{k}"), pattern_schedule(period)?));
    }
    let mut probes = vec![];
    for (job, result) in jobs.iter().zip(run_jobs(&jobs, runs, workers)) {
        let (waves, count, time) = result?;
        let verdict = verdict(&waves, &job.schedule, middle, vdd).with_context(|| job.name.clone())?;
        points += count;
        seconds += time;
        probes.push(Probe { period: job.schedule.period, verdict, points: count, seconds: time });
    }
    Ok(Figures { rise, fall, probes, points, seconds })
}

// FIGURES FILE

pub fn file_name(cell: &str, corner: &str) -> String {
    format!("settle_{cell}_{corner}.json")
}

pub fn to_json(cell: &str, corner: &str, figures: &Figures) -> Value {
    let probes: Vec<Value> = figures
        .probes
        .iter()
        .map(|probe| {
            let mut entry = json!({"period_s": probe.period, "points": probe.points, "seconds": probe.seconds});
            match &probe.verdict {
                Verdict::Settled(spread) => {
                    entry["rise_spread_s"] = json!(spread.rise);
                    entry["fall_spread_s"] = json!(spread.fall);
                }
                Verdict::Failed(reason) => entry["failed"] = json!(reason),
            }
            entry
        })
        .collect();
    json!({
        "cell": cell,
        "corner": corner,
        "settled_rise_s": figures.rise,
        "settled_fall_s": figures.fall,
        "probes": probes,
        "points": figures.points,
        "seconds": figures.seconds,
    })
}

// (period, spread of the worse polarity) of every probe; a failed launch has no bound
pub fn grid(value: &Value, cell: &str, corner: &str) -> Result<Vec<(f64, f64)>> {
    let named = (value.get("cell").and_then(Value::as_str), value.get("corner").and_then(Value::as_str));
    if named != (Some(cell), Some(corner)) {
        bail!("the settling figures name {:?} at {:?}, not {cell} at {corner}", named.0, named.1);
    }
    let probes = value.get("probes").and_then(Value::as_array).ok_or_else(|| anyhow!("the settling figures of {cell} at {corner} have no probes"))?;
    if probes.is_empty() {
        bail!("the settling figures of {cell} at {corner} have no probes");
    }
    let mut points = vec![];
    for (k, probe) in probes.iter().enumerate() {
        let field = |name: &str| probe.get(name).and_then(Value::as_f64).filter(|v| v.is_finite() && *v >= 0.0);
        let period = field("period_s").filter(|p| *p > 0.0).ok_or_else(|| anyhow!("{cell} at {corner}: probe {k} has no positive period"))?;
        let spread = match (field("rise_spread_s"), field("fall_spread_s"), probe.get("failed")) {
            (Some(rise), Some(fall), None) => rise.max(fall),
            (None, None, Some(Value::String(reason))) if !reason.is_empty() => f64::INFINITY,
            _ => bail!("{cell} at {corner}: probe {k} holds neither two spreads nor a failure"),
        };
        points.push((period, spread));
    }
    Ok(points)
}

pub fn rate(value: &Value, cell: &str, corner: &str) -> Result<f64> {
    datasheet::max_rate(&grid(value, cell, corner)?).with_context(|| format!("{cell} at {corner}"))
}

pub fn read_rate(dir: &Path, cell: &str, corner: &str) -> Result<f64> {
    let path = dir.join(file_name(cell, corner));
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let value: Value = serde_json::from_str(&text).with_context(|| format!("{} is not JSON", path.display()))?;
    rate(&value, cell, corner).with_context(|| path.display().to_string())
}

// COMMAND

pub fn command(cell_name: &str, corner_name: &str, extracted: &Path, out: &Path, workers: usize) -> Result<()> {
    let cell = char::cell(cell_name)?;
    let corner = char::corner(corner_name)?;
    let netlist = extracted.join(format!("{cell_name}.spice"));
    if !netlist.is_file() {
        bail!("no extracted netlist for {cell_name} at {} (run signoff extract first)", netlist.display());
    }
    let netlist = netlist.canonicalize()?;
    let figures = run(&cell, &corner, &netlist, &out.join("sessions"), workers)?;
    for probe in &figures.probes {
        let judged = match &probe.verdict {
            Verdict::Settled(spread) => format!("rise {:.3} ps, fall {:.3} ps", spread.rise * 1e12, spread.fall * 1e12),
            Verdict::Failed(reason) => format!("failed: {reason}"),
        };
        println!(
            "settle {corner_name} {cell_name}: {:.1} Mb/s, {judged} ({} points, {:.0} s)",
            1e-6 / probe.period,
            probe.points,
            probe.seconds
        );
    }
    let value = to_json(cell_name, corner_name, &figures);
    std::fs::create_dir_all(out).with_context(|| format!("cannot create {}", out.display()))?;
    let path = out.join(file_name(cell_name, corner_name));
    std::fs::write(&path, serde_json::to_string_pretty(&value)?).with_context(|| format!("cannot write {}", path.display()))?;
    let found = rate(&value, cell_name, corner_name)?;
    println!(
        "settle {corner_name} {cell_name}: settled rise {:.1} ps, fall {:.1} ps; PRBS7 rate {:.0} Mb/s; {} time points, {:.0} s of one core",
        figures.rise * 1e12,
        figures.fall * 1e12,
        (found / 1e6).floor(),
        figures.points,
        figures.seconds
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("expected a failure"))
    }

    // An ideal registered cell: PAD ramps over 200 ps to the stored bit, 50 %
    // at the clock edge plus `rise` or `fall`, and a launch right after
    // another one comes later by `memory` of its polarity.
    struct Ideal {
        rise: f64,
        fall: f64,
        memory: (f64, f64), // rise, fall
        skip: Option<usize>, // a launch that never reaches PAD
        glitch: Option<f64>,    // a spike to the other rail
    }

    fn ideal(schedule: &Schedule, cell: &Ideal, vdd: f64, stop: f64) -> Waves {
        let mut targets = vec![]; // (start of the output ramp, new level)
        let mut previous = None;
        for (k, (clock, change)) in schedule.clock.iter().zip(&schedule.expected).enumerate() {
            let Some(high) = change else { continue };
            let memory = if *high { cell.memory.0 } else { cell.memory.1 };
            let extra = if k > 0 && previous == Some(k - 1) { memory } else { 0.0 };
            previous = Some(k);
            if cell.skip == Some(k) {
                continue;
            }
            let delay = if *high { cell.rise } else { cell.fall } + extra;
            targets.push((clock + delay - 100e-12, if *high { vdd } else { 0.0 }));
        }
        let ramp = char::ramp(SLEW);
        let step = 5e-12;
        let (mut time, mut clk, mut pad) = (vec![], vec![], vec![]);
        for i in 0..=(stop / step).round() as usize {
            let t = i as f64 * step;
            time.push(t);
            let mut level: f64 = 0.0;
            for at in &schedule.clock {
                let up = ((t - (at - ramp / 2.0)) / ramp).clamp(0.0, 1.0);
                let down = ((t - (at + schedule.high - ramp / 2.0)) / ramp).clamp(0.0, 1.0);
                level += up - down;
            }
            clk.push(vdd * level.clamp(0.0, 1.0));
            let mut v = 0.0;
            for &(start, target) in &targets {
                v += (target - v) * ((t - start) / 200e-12).clamp(0.0, 1.0);
            }
            if let Some(at) = cell.glitch {
                v += (vdd - 2.0 * v) * (1.0 - ((t - at).abs() / 50e-12)).max(0.0);
            }
            pad.push(v);
        }
        Waves { names: vec!["time".into(), "v(clk)".into(), "v(pad)".into()], time, columns: vec![clk, pad] }
    }

    const CELL: Ideal = Ideal { rise: 0.8e-9, fall: 0.79e-9, memory: (1.5e-12, 0.5e-12), skip: None, glitch: None };

    fn probe(cell: &Ideal, period: f64) -> Verdict {
        let schedule = pattern_schedule(period).unwrap();
        let waves = ideal(&schedule, cell, 1.2, schedule.stop);
        verdict(&waves, &schedule, (cell.rise + cell.fall) / 2.0, 1.2).unwrap()
    }

    // Every rise and fall of PRBS7 comes either right after another launch or
    // after a run of two bits or more, so by hand the spread of each polarity is
    // its own memory, 1.5 ps and 0.5 ps. A reading off by a factor of two or
    // with the polarities swapped misses by 0.5 ps or more.
    #[test]
    fn the_spread_of_an_ideal_cell_is_its_memory_of_each_polarity() {
        for period in [0.6e-9, 2e-9] {
            let Verdict::Settled(spread) = probe(&CELL, period) else { panic!("{period}: {:?}", probe(&CELL, period)) };
            assert!((spread.rise - 1.5e-12).abs() < 0.05e-12, "{period}: {spread:?}");
            assert!((spread.fall - 0.5e-12).abs() < 0.05e-12, "{period}: {spread:?}");
        }
    }

    // At 0.6 ns the delay is longer than the period, so every PAD edge comes
    // after the next clock edge; windows that start at the clock fail there.
    #[test]
    fn windows_follow_the_settled_delay_past_the_next_clock_edge() {
        let schedule = pattern_schedule(0.6e-9).unwrap();
        let waves = ideal(&schedule, &CELL, 1.2, schedule.stop);
        assert!(lag(0.795e-9, 0.6e-9) > 0.0);
        assert_eq!(lag(0.795e-9, 2e-9), 0.0);
        let unlagged = launch::launches(&waves, "v(clk)", "v(pad)", 1.2, &schedule.clock, SLEW, schedule.stop)
            .and_then(|found| launch::captured(&found, &schedule.expected, "PAD"));
        assert!(unlagged.is_err());
        assert!(matches!(verdict(&waves, &schedule, 0.795e-9, 1.2).unwrap(), Verdict::Settled(_)));
    }

    #[test]
    fn a_missing_or_glitching_edge_fails_the_probe() {
        let schedule = pattern_schedule(1e-9).unwrap();
        let launch = (40..schedule.expected.len()).find(|&k| schedule.expected[k].is_some()).unwrap();
        let missing = Ideal { skip: Some(launch), ..CELL };
        let Verdict::Failed(text) = probe(&missing, 1e-9) else { panic!("passed") };
        assert!(text.contains("did not"), "{text}");

        // a narrow spike on PAD in the middle of a bit
        let spike = Ideal { glitch: Some(schedule.clock[60] + 0.3e-9), ..CELL };
        let Verdict::Failed(text) = probe(&spike, 1e-9) else { panic!("passed") };
        assert!(text.contains("times"), "{text}");
    }

    #[test]
    fn an_early_edge_fails_the_probe() {
        // PAD's edges a whole period early pair with the launch before
        let early = Ideal { rise: 0.2e-9, fall: 0.19e-9, ..CELL };
        let schedule = pattern_schedule(0.6e-9).unwrap();
        let waves = ideal(&schedule, &early, 1.2, schedule.stop);
        assert!(matches!(verdict(&waves, &schedule, 0.795e-9, 1.2).unwrap(), Verdict::Failed(_)));
    }

    #[test]
    fn a_short_run_or_another_vdd_is_void() {
        let schedule = pattern_schedule(1e-9).unwrap();
        let short = ideal(&schedule, &CELL, 1.2, 60e-9);
        assert!(message(verdict(&short, &schedule, 0.795e-9, 1.2)).contains("short of"));
        let waves = ideal(&schedule, &CELL, 1.2, schedule.stop);
        assert!(message(verdict(&waves, &schedule, 0.795e-9, 1.08)).contains("not at the VDD"));
    }

    #[test]
    fn the_settled_delays_come_back() {
        let schedule = settled_schedule();
        let waves = ideal(&schedule, &Ideal { memory: (0.0, 0.0), ..CELL }, 1.2, schedule.stop);
        let (rise, fall) = settled(&waves, 1.2).unwrap();
        assert!((rise - 0.8e-9).abs() < 0.05e-12 && (fall - 0.79e-9).abs() < 0.05e-12, "{rise} {fall}");
    }

    #[test]
    fn the_pattern_holds_a_whole_prbs7_after_the_lead_bits() {
        let schedule = pattern_schedule(1e-9).unwrap();
        assert_eq!(schedule.clock.len(), LEAD_BITS + 127);
        assert_eq!(schedule.counts(), (32, 31));
        assert!(schedule.data.iter().zip(&schedule.clock).all(|((at, _), clock)| (clock - at - 0.5e-9).abs() < 1e-15));
        assert!(pattern_schedule(0.519e-9).is_err());
        assert!(pattern_schedule(0.52e-9).is_ok());
        assert!(pattern_schedule(8.6e-9).is_err());
        assert!(pattern_schedule(f64::NAN).is_err());
    }

    // ngspice warns of a PWL source whose time points repeat and runs on
    #[test]
    fn the_deck_drives_the_cell_with_rising_time_points_at_the_shortest_period() {
        let cell = char::cell("shodfr_bt").unwrap();
        let schedule = pattern_schedule(shortest_period()).unwrap();
        let text = deck(&cell, &crate::corner::TYP, Path::new("/x/shodfr_bt.spice"), &schedule);
        assert!(text.contains("\nx1 d clk reset_b pad vdd vss shodfr_bt\n"), "{text}");
        assert!(text.contains("\ncl pad 0 1e-12\n"), "{text}");
        for source in ["vr reset_b 0 pwl(", "vd d 0 pwl(", "vc clk 0 pwl("] {
            let line = text.lines().find(|l| l.starts_with(source)).unwrap();
            let words: Vec<&str> = line[source.len()..line.len() - 1].split_whitespace().collect();
            let times: Vec<f64> = words.iter().step_by(2).map(|w| w.parse().unwrap()).collect();
            assert!(times.windows(2).all(|w| w[1] > w[0]), "{source}");
        }
        let (rises, falls) = schedule.counts();
        assert_eq!(text.matches("{vdd}").count(), 1 + rises + falls + 2 * schedule.clock.len(), "one a ramp of RESET_B, D and CLK");
    }

    #[test]
    fn the_grid_is_geometric_between_its_shares_above_the_bench_s_floor() {
        let typ = periods(0.8e-9).unwrap();
        assert_eq!(typ.len(), PROBES);
        assert!((typ[0] - 0.52e-9).abs() < 1e-18 && (typ[PROBES - 1] - 1.2e-9).abs() < 1e-18, "{typ:?}");
        let slow = periods(1.2e-9).unwrap();
        assert!((slow[0] - 0.72e-9).abs() < 1e-18 && (slow[PROBES - 1] - 1.8e-9).abs() < 1e-18, "{slow:?}");
        let ratios: Vec<f64> = slow.windows(2).map(|w| w[1] / w[0]).collect();
        assert!(ratios.iter().all(|r| (r - ratios[0]).abs() < 1e-9 && *r > 1.0));
        assert!(periods(0.3e-9).is_err());
        assert!(periods(-1.0).is_err());
    }

    // FIGURES FILE

    fn file(probes: &[(f64, Option<(f64, f64)>)]) -> Value {
        let figures = Figures {
            rise: 0.8e-9,
            fall: 0.79e-9,
            probes: probes
                .iter()
                .map(|(period, spread)| Probe {
                    period: *period,
                    verdict: match spread {
                        Some((rise, fall)) => Verdict::Settled(Spread { rise: *rise, fall: *fall }),
                        None => Verdict::Failed("PAD did not rise".into()),
                    },
                    points: 1000,
                    seconds: 1.0,
                })
                .collect(),
            points: 7000,
            seconds: 7.0,
        };
        to_json("shodfr_bt", "typ", &figures)
    }

    #[test]
    fn a_spread_just_past_the_limit_fails_the_rate_and_just_under_passes() {
        // the failing neighbour has no spread, so the passing period stands
        let under = file(&[(0.8e-9, None), (1e-9, Some((1.99e-12, 0.5e-12))), (1.5e-9, Some((0.3e-12, 0.3e-12)))]);
        assert!((rate(&under, "shodfr_bt", "typ").unwrap() - 1e9).abs() < 1.0);
        // just past, on either polarity: below 1000 Mb/s, above 1/1.5 ns
        for past in [(2.01e-12, 0.5e-12), (0.5e-12, 2.01e-12)] {
            let text = file(&[(0.8e-9, None), (1e-9, Some(past)), (1.5e-9, Some((0.3e-12, 0.3e-12)))]);
            let found = rate(&text, "shodfr_bt", "typ").unwrap();
            assert!(found < 1e9 && found > 1.0 / 1.5e-9, "{found}");
        }
    }

    // The rule: the highest rate below the first failure, counted up from the
    // lowest rate. A passing probe above a failing one never counts.
    #[test]
    fn the_rate_stops_below_the_first_failure_in_either_order() {
        let probes = [(0.6e-9, Some((1e-12, 1e-12))), (0.7e-9, None), (0.8e-9, Some((1.5e-12, 1e-12))), (1e-9, Some((0.5e-12, 0.5e-12)))];
        assert!((rate(&file(&probes), "shodfr_bt", "typ").unwrap() - 1.25e9).abs() < 1.0);
        let mut reversed = probes;
        reversed.reverse();
        assert!((rate(&file(&reversed), "shodfr_bt", "typ").unwrap() - 1.25e9).abs() < 1.0);
        // a spread over the limit in the middle stops it there too
        let probes = [(0.6e-9, None), (0.7e-9, Some((1e-12, 1e-12))), (0.8e-9, Some((2.5e-12, 1e-12))), (1e-9, Some((0.5e-12, 0.5e-12)))];
        let found = rate(&file(&probes), "shodfr_bt", "typ").unwrap();
        assert!(found < 1.0 / 0.8e-9 && found > 1e9, "{found}");
    }

    #[test]
    fn missing_or_garbled_figures_fail() {
        let good = file(&[(0.8e-9, None), (1e-9, Some((1e-12, 1e-12)))]);
        assert!(rate(&good, "shodfr_bt", "typ").is_ok());
        assert!(message(rate(&good, "shodfr_bt", "slow")).contains("not shodfr_bt at slow"));
        let change = |edit: &dyn Fn(&mut Value)| {
            let mut value = good.clone();
            edit(&mut value);
            message(rate(&value, "shodfr_bt", "typ"))
        };
        assert!(change(&|v| v["probes"] = json!([])).contains("no probes"));
        assert!(change(&|v| v.as_object_mut().unwrap().remove("probes").map(|_| ()).unwrap()).contains("no probes"));
        assert!(change(&|v| v["probes"][1].as_object_mut().unwrap().remove("fall_spread_s").map(|_| ()).unwrap()).contains("neither"));
        assert!(change(&|v| v["probes"][1]["rise_spread_s"] = json!("1e-12")).contains("neither"));
        assert!(change(&|v| v["probes"][1]["rise_spread_s"] = json!(-1e-12)).contains("neither"));
        assert!(change(&|v| v["probes"][1]["failed"] = json!("PAD rose")).contains("neither"));
        assert!(change(&|v| v["probes"][0]["failed"] = json!("")).contains("neither"));
        assert!(change(&|v| v["probes"][0]["period_s"] = json!(0.0)).contains("no positive period"));
        // a grid that never fails or never passes gives no rate
        assert!(message(rate(&file(&[(0.8e-9, Some((1e-12, 1e-12))), (1e-9, Some((1e-12, 1e-12)))]), "shodfr_bt", "typ")).contains("shortest period"));
        assert!(message(rate(&file(&[(0.8e-9, None), (1e-9, Some((3e-12, 1e-12)))]), "shodfr_bt", "typ")).contains("longest period"));

        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/tests/settle");
        std::fs::create_dir_all(&dir).unwrap();
        assert!(message(read_rate(&dir.join("nothing_here"), "shodfr_bt", "typ")).contains("cannot read"));
        std::fs::write(dir.join(file_name("shodfr_bt", "typ")), "{\"cell\": \"shodfr_bt\", \"probes\": [").unwrap();
        assert!(message(read_rate(&dir, "shodfr_bt", "typ")).contains("not JSON"));
        std::fs::write(dir.join(file_name("shodfr_bt", "typ")), good.to_string()).unwrap();
        assert!((read_rate(&dir, "shodfr_bt", "typ").unwrap() - 1e9).abs() < 1.0);
    }
}
