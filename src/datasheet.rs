use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde_json::{json, Value};

use crate::char::{self, Cell, Form, Waves, MIDDLE};
use crate::corner::Corner;
use crate::spice;
use crate::launch::Spread;
use crate::{flop, liberty, settle};

// FIGURES
// The clock bench toggles A at 100 MHz into the rated load; the PRBS7 bench
// runs one whole sequence at each bit period of a grid.

pub const CLOCK_HZ: f64 = 100e6;
const CLOCK_CYCLES: usize = 4; // the last two are measured
const SLEW: f64 = 0.15e-9;
pub const SPREAD_LIMIT: f64 = 2e-12; // peak to peak, each polarity
pub const SETTLED_SHARE: f64 = 0.9; // the reference rate: Y reaches 90 % of the swing
pub const HAND_TOLERANCE: f64 = 0.1;

// bit periods of the PRBS grid, as multiples of the 90 % settling time; on
// fast devices the spread held 2 ps already at that time
pub const GRID: [f64; 7] = [0.7, 0.85, 1.0, 1.25, 1.5, 2.0, 3.0];
const LEAD_BITS: usize = 4;


// PRBS7, x^7 + x^6 + 1, from all ones
pub fn prbs7() -> Vec<bool> {
    let mut state: u8 = 0x7f;
    let mut bits = vec![];
    for _ in 0..127 {
        let bit = ((state >> 6) ^ (state >> 5)) & 1;
        bits.push(bit == 1);
        state = ((state << 1) | bit) & 0x7f;
    }
    bits
}

// BENCHES

fn pwl(points: &[(f64, f64)]) -> String {
    let words: Vec<String> = points.iter().map(|(t, v)| format!("{t:.6e} {v:.6}")).collect();
    format!("pwl({})", words.join(" "))
}

// input edges at given 50 % times, alternating from low
fn edges_pwl(times: &[f64], first_high: bool, vdd: f64) -> String {
    let ramp = char::ramp(SLEW);
    let mut level = if first_high { vdd } else { 0.0 };
    let mut points = vec![(0.0, level)];
    for at in times {
        let next = vdd - level;
        points.push((at - ramp / 2.0, level));
        points.push((at + ramp / 2.0, next));
        level = next;
    }
    pwl(&points)
}

pub fn clock_edges() -> Vec<f64> {
    let half = 0.5 / CLOCK_HZ;
    (0..2 * CLOCK_CYCLES).map(|k| 1e-9 + k as f64 * half).collect()
}

pub fn clock_stop() -> f64 {
    1e-9 + CLOCK_CYCLES as f64 / CLOCK_HZ
}

// input edges of the PRBS7 pattern at one bit period, after a few low bits
pub fn prbs_edges(period: f64) -> Vec<f64> {
    let mut level = false;
    let mut times = vec![];
    for (k, bit) in prbs7().into_iter().enumerate() {
        if bit != level {
            times.push(1e-9 + (LEAD_BITS + k) as f64 * period);
            level = bit;
        }
    }
    times
}

pub fn prbs_stop(period: f64) -> f64 {
    1e-9 + (LEAD_BITS + 127) as f64 * period + 5e-9
}

fn deck(cell: &Cell, corner: &Corner, netlist: &Path, input: &str) -> String {
    let mut deck = String::new();
    deck.push_str(&char::deck_head(&format!("shoreflop datasheet: {} at {}", cell.name, corner.label()), corner, netlist));
    writeln!(deck, "va a 0 {input}").unwrap();
    if cell.form == Form::ThreeState {
        writeln!(deck, "vte_b te_b 0 0").unwrap();
    }
    writeln!(deck, "x1 {} {}", cell.ports(), cell.name).unwrap();
    writeln!(deck, "vload y yl 0").unwrap();
    writeln!(deck, "cl yl 0 {:e}", cell.rated_load).unwrap();
    deck.push_str(".end\n");
    deck
}

fn script(label: &str, runs: &[(String, f64)]) -> String {
    let mut out = format!("* shoreflop datasheet session, {label}\n.control\nset wr_singlescale\nset wr_vecnames\n");
    let step = char::MAX_STEP_PS * 1e-12;
    for (tag, stop) in runs {
        writeln!(out, "source {tag}.cir").unwrap();
        char::transient(&mut out, tag, *stop, step, "v(a) v(y) i(vvdd) i(vvss) i(vload)");
        writeln!(out, "remcirc").unwrap();
    }
    out.push_str("quit\n.endc\n.end\n");
    out
}

fn read(dir: &Path, tag: &str, counts: &BTreeMap<String, u64>, stop: f64) -> Result<Waves> {
    let waves = char::read_waves(dir, tag, counts)?;
    char::reached(&waves, stop).with_context(|| tag.to_string())?;
    Ok(waves)
}

// MEASURES

// every output edge's delay after its input edge, by polarity of Y
pub fn delays(waves: &Waves, inputs: &[f64], vdd: f64, stop: f64) -> Result<(Vec<f64>, Vec<f64>)> {
    let (mut rises, mut falls) = (vec![], vec![]);
    for (k, at) in inputs.iter().enumerate() {
        let rising = k % 2 == 1; // A rises first, so Y falls first
        let next = inputs.get(k + 1).copied().unwrap_or(stop);
        let crossed = waves
            .crossing("v(y)", vdd * MIDDLE, rising, at - char::ramp(SLEW), next)?
            .ok_or_else(|| anyhow!("Y did not cross 50 % between input edges {k} and {}", k + 1))?;
        if crossed <= *at {
            bail!("edge {k}: Y crossed before its input, a delay that is not positive");
        }
        if rising { &mut rises } else { &mut falls }.push(crossed - at);
    }
    Ok((rises, falls))
}

// peak to peak, each polarity, the worse of the two
pub fn spread(rises: &[f64], falls: &[f64]) -> Result<f64> {
    Ok(Spread::of(rises, falls, 2)?.worst().0)
}

// The highest bit rate whose spread holds the limit, with every longer period
// holding it too, interpolated on log rate from the failing neighbour.
pub fn max_rate(points: &[(f64, f64)]) -> Result<f64> {
    let mut sorted: Vec<(f64, f64)> = points.to_vec();
    if sorted.iter().any(|(period, spread)| !(period.is_finite() && *period > 0.0 && !spread.is_nan() && *spread >= 0.0)) {
        bail!("the PRBS grid holds a period or spread that is not a positive number");
    }
    sorted.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
    let mut passing = None;
    for (index, (_, spread)) in sorted.iter().enumerate().rev() {
        if *spread <= SPREAD_LIMIT {
            passing = Some(index);
        } else {
            break;
        }
    }
    let Some(index) = passing else {
        bail!("the delay spread passes {} ps even at the longest period of the grid", SPREAD_LIMIT * 1e12);
    };
    if index == 0 {
        bail!("the delay spread holds {} ps even at the shortest period of the grid, so the grid must start lower", SPREAD_LIMIT * 1e12);
    }
    let (fail_period, fail_spread) = sorted[index - 1];
    let (pass_period, pass_spread) = sorted[index];
    // a neighbour that never crossed gives no slope, so the passing period stands
    if fail_spread.is_infinite() {
        return Ok(1.0 / pass_period);
    }
    let share = (fail_spread - SPREAD_LIMIT) / (fail_spread - pass_spread);
    let period = (fail_period.ln() + share * (pass_period.ln() - fail_period.ln())).exp();
    Ok(1.0 / period)
}

// Y reaches this share of the swing: the time after the input's 50 % point,
// worst of both edges
pub fn settle_time(waves: &Waves, inputs: &[f64], vdd: f64, stop: f64) -> Result<f64> {
    let mut worst: f64 = 0.0;
    for (k, at) in inputs.iter().enumerate() {
        let rising = k % 2 == 1;
        let level = if rising { vdd * SETTLED_SHARE } else { vdd * (1.0 - SETTLED_SHARE) };
        let next = inputs.get(k + 1).copied().unwrap_or(stop);
        let crossed = waves
            .crossing("v(y)", level, rising, *at, next)?
            .ok_or_else(|| anyhow!("Y did not reach {:.0} % of the swing after input edge {k}", SETTLED_SHARE * 100.0))?;
        worst = worst.max(crossed - at);
    }
    Ok(worst)
}

#[derive(Clone, Debug, PartialEq)]
pub struct Clock {
    pub voh: f64,
    pub vol: f64,
    pub average: f64, // A from VDD
    pub peak: f64,
    pub settle: f64,
}

pub fn clock(waves: &Waves, vdd: f64) -> Result<Clock> {
    let edges = clock_edges();
    let stop = clock_stop();
    let from = stop - 2.0 / CLOCK_HZ; // two whole cycles
    let supply: Vec<f64> = waves.column("i(vvdd)")?.iter().map(|i| -i).collect();
    let average = char::integral(&waves.time, &supply, from, stop) / (stop - from);
    let peak = waves
        .time
        .iter()
        .zip(&supply)
        .filter(|(t, _)| **t >= from)
        .map(|(_, i)| *i)
        .fold(f64::MIN, f64::max);
    if average <= 0.0 || peak <= 0.0 {
        bail!("the supply current at 100 MHz came out {average:e} A average, {peak:e} A peak");
    }

    // levels at the end of each half cycle
    let half = 0.5 / CLOCK_HZ;
    let last = edges[edges.len() - 1];
    let voh = waves.value_at("v(y)", last - half - 0.1e-9)?; // A low, Y high
    let vol = waves.value_at("v(y)", last - 0.1e-9)?;
    if voh < 0.9 * vdd || vol > 0.1 * vdd {
        bail!("Y stood at {voh:.3} V high and {vol:.3} V low at 100 MHz, not at its rails");
    }

    let settle = settle_time(waves, &edges, vdd, stop)?;
    Ok(Clock { voh, vol, average, peak, settle })
}

// the average current of C·VDD·f plus leakage, beside the bench's figure
pub fn hand_current(switched: f64, vdd: f64, frequency: f64, leakage: f64) -> f64 {
    switched * vdd * frequency + leakage / vdd
}

pub fn against_hand(measured: f64, hand: f64) -> Result<()> {
    if ((measured - hand) / hand).abs() > HAND_TOLERANCE {
        bail!(
            "the average supply current at 100 MHz is {:.2} uA, but C VDD f plus leakage gives {:.2} uA, more than {:.0} % apart",
            measured * 1e6,
            hand * 1e6,
            HAND_TOLERANCE * 100.0
        );
    }
    Ok(())
}

// The bit rate at which the least-rated branch reaches its rating, with
// alternating data (a cycle every two bits): (rate, branch, its rating).
pub fn current_limit(branches: &[(String, f64, f64)]) -> Result<(f64, String, f64)> {
    let mut best: Option<(f64, String, f64)> = None;
    for (name, charge, rating) in branches {
        if !(*charge > 0.0 && *rating > 0.0) {
            bail!("branch {name}: charge {charge:e} C a cycle and rating {rating:e} A must both be positive");
        }
        let rate = rate_at_rating(*charge, *rating);
        if best.as_ref().map(|(least, _, _)| rate < *least).unwrap_or(true) {
            best = Some((rate, name.clone(), *rating));
        }
    }
    best.ok_or_else(|| anyhow!("no branch to rate"))
}

// the bit rate at which a branch's charge a cycle draws its rating
pub fn rate_at_rating(charge: f64, rating: f64) -> f64 {
    2.0 * rating / charge
}

// a branch's average current at a bit rate, against its rating
pub fn within_rating(charge: f64, rating: f64, rate: f64) -> bool {
    charge * rate / 2.0 <= rating
}

// rise minus fall
pub fn mismatch(rise: f64, fall: f64) -> f64 {
    rise - fall
}

// SESSIONS

pub struct Figures {
    pub clock: Clock,
    pub prbs: Vec<(f64, f64)>, // period, spread
    pub points: u64,
}

pub fn run(cell: &Cell, corner: &Corner, netlist: &Path, runs: &Path) -> Result<Figures> {
    let vdd = corner.vdd;
    let name = format!("datasheet_{}_{}", cell.name, corner.name);

    // clock
    let clock_tag = "clock".to_string();
    let files = vec![(format!("{clock_tag}.cir"), deck(cell, corner, netlist, &edges_pwl(&clock_edges(), false, vdd)))];
    let session = spice::session(runs, &format!("{name}_clock"), &script(&name, &[(clock_tag.clone(), clock_stop())]), &files)?;
    let counts = char::point_lines(&session.log)?;
    let waves = read(&session.dir, &clock_tag, &counts, clock_stop())?;
    let mut points = waves.time.len() as u64;
    let clock = clock(&waves, vdd).with_context(|| format!("{name} clock"))?;

    // PRBS7 over the grid
    let mut files = vec![];
    let mut runs_list = vec![];
    for (k, factor) in GRID.iter().enumerate() {
        let period = clock.settle * factor;
        let tag = format!("prbs{k}");
        files.push((format!("{tag}.cir"), deck(cell, corner, netlist, &edges_pwl(&prbs_edges(period), false, vdd))));
        runs_list.push((tag, prbs_stop(period)));
    }
    let session = spice::session(runs, &format!("{name}_prbs"), &script(&name, &runs_list), &files)?;
    let counts = char::point_lines(&session.log)?;
    let mut prbs = vec![];
    for (k, factor) in GRID.iter().enumerate() {
        let period = clock.settle * factor;
        let (tag, stop) = &runs_list[k];
        let waves = read(&session.dir, tag, &counts, *stop)?;
        points += waves.time.len() as u64;
        // Y that no longer crosses 50 % at a short period has failed the rate
        let spread = match delays(&waves, &prbs_edges(period), vdd, *stop) {
            Ok((rises, falls)) => spread(&rises, &falls)?,
            Err(error) if error.to_string().contains("did not cross") => f64::INFINITY,
            Err(error) => return Err(error.context(format!("{name} {tag}"))),
        };
        prbs.push((period, spread));
    }
    Ok(Figures { clock, prbs, points })
}

pub fn to_json(figures: &Figures) -> Value {
    json!({
        "voh_v": figures.clock.voh,
        "vol_v": figures.clock.vol,
        "average_a": figures.clock.average,
        "peak_a": figures.clock.peak,
        "settle_s": figures.clock.settle,
        "prbs": figures.prbs.iter().map(|(p, s)| json!({"period_s": p, "spread_s": if s.is_finite() { json!(s) } else { json!("no crossing") }})).collect::<Vec<_>>(),
        "points": figures.points,
    })
}

// TABLE
// doc/datasheet.md from the figures of every corner

fn number(value: &Value, path: &[&str]) -> Result<f64> {
    let mut found = value;
    for key in path {
        found = found.get(key).ok_or_else(|| anyhow!("the figures have no {}", path.join("/")))?;
    }
    found.as_f64().ok_or_else(|| anyhow!("{} is not a number", path.join("/")))
}

// limits: each cell's current limit and the branch that sets it, from shoreflop current
pub fn table(corners: &[Value], limits: &BTreeMap<String, (f64, String)>, run: &str) -> Result<String> {
    let names: Vec<&str> = corners.iter().filter_map(|c| c.get("corner").and_then(Value::as_str)).collect();
    if names != ["typ", "slow", "fast"] {
        bail!("the datasheet needs the figures of typ, slow and fast in that order, not {names:?}");
    }
    let mut out = String::new();
    writeln!(out, "<!-- Generated by shoreflop char (make datasheet) from ngspice runs on the extracted cells; edit the generator, not this file. -->").unwrap();
    writeln!(out, "# Datasheet\n").unwrap();
    writeln!(
        out,
        "Figures of the extracted cells at the rated load (0.5 pF for nx1), with a {:.2} ns input slew, from {run}. \
Delays are from the Liberty tables that `shoreflop char` wrote in the same run, and the mismatch is tPLH minus tPHL. \
The supply current is that of A toggling at 100 MHz.\n",
        SLEW * 1e9,
    )
    .unwrap();
    writeln!(
        out,
        "The maximum rate is the lower of two. The PRBS7 rate is the highest bit rate at which a PRBS7 pattern on A moves the delay of Y \
by at most {:.0} ps peak to peak for each polarity. The current limit is the bit rate at which alternating data, on fast devices at 1.32 V, \
draws the rating of the first power-path branch to reach it (a stage terminal on bu, bd, eb, Y or the supplies, or the shared wiring of one of these nets), \
at half the process specification's current densities for the wiring that the route report gives the net. The charges come from `shoreflop current`, \
which meters every stage terminal in the SOA bench (doc/template.md), and the contacts inside the device access cells are not \
rated. Both rates are rounded down to a whole Mb/s. The 90 % rate, at which Y just reaches 90 % of the swing, stands beside them for reference. A setup, hold or recovery time of a \
registered cell will pass only with its clock-to-pad delay within 5 ps of its value for data that settled 1 ns earlier.\n",
        SPREAD_LIMIT * 1e12
    )
    .unwrap();
    writeln!(out, "| Cell | Corner | VOH (V) | VOL (V) | I avg (uA) | I peak (mA) | tPLH (ps) | tPHL (ps) | Mismatch (ps) | C A (fF) | C TE_B (fF) | C Y in Z (fF) | PRBS7 rate (Mb/s) | Current limit (Mb/s) | Max rate (Mb/s) | Set by | 90 % rate (Mb/s) |").unwrap();
    writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
    for corner in corners {
        let corner_name = corner.get("corner").and_then(Value::as_str).ok_or_else(|| anyhow!("figures without a corner"))?;
        let cells = corner.get("cells").and_then(Value::as_object).ok_or_else(|| anyhow!("figures of {corner_name} have no cells"))?;
        for (cell_name, figures) in cells {
            let sheet = figures.get("datasheet").ok_or_else(|| anyhow!("{cell_name} at {corner_name} has no datasheet figures"))?;
            let load = char::LOAD_SHARES.len() - 1;
            let rise = number(figures, &["edges", &format!("A/rise/s1/l{load}"), "delay_s"])?;
            let fall = number(figures, &["edges", &format!("A/fall/s1/l{load}"), "delay_s"])?;
            let pin = |name: &str| -> Result<String> {
                match figures.get("capacitance_f").and_then(|c| c.get(format!("{name}/rise"))) {
                    None => Ok("-".into()),
                    Some(_) => Ok(format!(
                        "{:.1}",
                        (number(figures, &["capacitance_f", &format!("{name}/rise")])? + number(figures, &["capacitance_f", &format!("{name}/fall")])?) / 2.0 * 1e15
                    )),
                }
            };
            let z = match figures.get("z_capacitance_f").and_then(Value::as_array) {
                Some(pair) if pair.len() == 2 => {
                    let values: Vec<f64> = pair.iter().filter_map(Value::as_f64).collect();
                    if values.len() != 2 {
                        bail!("{cell_name}: Y's capacitance in Z is garbled");
                    }
                    format!("{:.1}", (values[0] + values[1]) / 2.0 * 1e15)
                }
                Some(_) => bail!("{cell_name}: Y's capacitance in Z is garbled"),
                None => "-".into(),
            };

            // spread limit
            let mut grid = vec![];
            for point in sheet.get("prbs").and_then(Value::as_array).ok_or_else(|| anyhow!("{cell_name}: no PRBS grid"))? {
                let spread = match point.get("spread_s") {
                    Some(Value::String(text)) if text == "no crossing" => f64::INFINITY,
                    _ => number(point, &["spread_s"])?,
                };
                grid.push((number(point, &["period_s"])?, spread));
            }
            let by_spread = max_rate(&grid).with_context(|| format!("{cell_name} at {corner_name}"))?;

            // current limit, from the metered fast run
            let (by_current, branch) = limits.get(cell_name.as_str()).cloned().ok_or_else(|| anyhow!("no power-path figures of {cell_name}"))?;
            let (rate, set_by) = if by_current < by_spread { (by_current, format!("current in {branch}")) } else { (by_spread, "PRBS7".to_string()) };
            let settle_rate = 1.0 / number(sheet, &["settle_s"])?;
            writeln!(
                out,
                "| {cell_name} | {corner_name} | {:.4} | {:.4} | {:.1} | {:.2} | {:.1} | {:.1} | {:+.1} | {} | {} | {z} | {:.0} | {:.0} | {:.0} | {set_by} | {:.0} |",
                number(sheet, &["voh_v"])?,
                number(sheet, &["vol_v"])?,
                number(sheet, &["average_a"])? * 1e6,
                number(sheet, &["peak_a"])? * 1e3,
                rise * 1e12,
                fall * 1e12,
                mismatch(rise, fall) * 1e12,
                pin("A")?,
                pin("TE_B")?,
                (by_spread / 1e6).floor(),
                (by_current / 1e6).floor(),
                (rate / 1e6).floor(),
                settle_rate / 1e6
            )
            .unwrap();
        }
    }
    Ok(out)
}

// REGISTERED CELLS
// From the committed Liberty of each corner. A cell with a stage also gets its
// PRBS7 rate at each corner from shoreflop settle and its current limit, and
// the lower of the two is its maximum rate.

// prbs: the PRBS7 rate of each cell with a stage, by corner
pub fn registered_table(
    libraries: &[(String, liberty::FlopFiguresOf)],
    limits: &BTreeMap<String, (f64, String)>,
    prbs: &BTreeMap<String, BTreeMap<String, f64>>,
) -> Result<String> {
    let corners: Vec<&str> = libraries.iter().map(|(corner, _)| corner.as_str()).collect();
    if corners != ["typ", "slow", "fast"] {
        bail!("the registered cells need the Liberty of typ, slow and fast in that order, not {corners:?}");
    }
    let mut out = String::new();
    writeln!(out, "\n## Registered cells\n").unwrap();
    writeln!(
        out,
        "Figures of the committed Liberty at each corner. Clock-to-output is at {:.2} ns clock slew into the output's max_capacitance \
(0.05 pF for Q, the rated 1 pF for PAD), and the mismatch is its rise minus its fall. The constraints and pulse widths are at {:.2} ns on both pins. \
A setup, hold or recovery time passes only when the flip-flop captures the right value and clock-to-output stays within {:.0} ps of its value \
for data that settled {:.0} ns earlier, so a latch that resolves late never counts. A removal time passes only when the output holds its \
reset value with no glitch over {:.0} % of the swing.\n",
        liberty::SPECIFY_SLEW_NS,
        liberty::SPECIFY_CONSTRAINT_SLEW_NS,
        flop::PUSH_OUT * 1e12,
        flop::CLEARANCE * 1e9,
        flop::GLITCH_SHARE * 100.0
    )
    .unwrap();
    writeln!(
        out,
        "The maximum rate of a cell with a stage is the lower of its PRBS7 rate and its current limit, which is found as for the stage cells. \
`shoreflop settle` finds the PRBS7 rate on the extracted cell with RESET_B high, CLK running at the bit rate and D carrying four low bits and \
then one PRBS7 sequence, each bit set up half a period before its clock edge. Every input has a {:.2} ns slew and PAD drives 1 pF. \
A first run times one rise and one fall of PAD with settled data, and {} probes follow at bit periods in a \
geometric series from {} to {} times their mean delay (from the bench's shortest period of {:.2} ns where that is longer). \
Each clock edge is paired with the one 50 % crossing of PAD in a window one bit period long less a clock ramp, which starts at the clock edge \
or, at periods too short for that, is centred on the settled delay. A probe passes when PAD makes the edge of every stored bit with no \
glitch, early or stray crossing, and clock-to-pad moves by at most {:.0} ps peak to peak for each polarity. The PRBS7 rate is the highest \
rate below the first failing probe, counted up from the lowest rate, interpolated on log rate where the failing probe has a spread, and \
rounded down to a whole Mb/s.\n",
        settle::SLEW * 1e9,
        settle::PROBES,
        settle::SHORTEST_SHARE,
        settle::LONGEST_SHARE,
        settle::shortest_period() * 1e9,
        SPREAD_LIMIT * 1e12
    )
    .unwrap();
    writeln!(out, "| Cell | Corner | Load (pF) | CLK to rise (ps) | CLK to fall (ps) | Mismatch (ps) | RESET_B to clear (ps) | Setup D rise (ps) | Setup D fall (ps) | Hold D rise (ps) | Hold D fall (ps) | Recovery (ps) | Removal (ps) | CLK high (ps) | CLK low (ps) | RESET_B low (ps) | PRBS7 rate (Mb/s) | Current limit (Mb/s) | Max rate (Mb/s) | Set by |").unwrap();
    writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
    let cells: Vec<&String> = libraries[0].1.keys().collect();
    if cells.is_empty() {
        bail!("the Liberty holds no registered cell");
    }
    for cell in cells {
        for (corner, figures) in libraries {
            let f = figures.get(cell).ok_or_else(|| anyhow!("the {corner} Liberty has no registered cell {cell}"))?;
            let ps = |ns: f64| format!("{:.1}", ns * 1e3);
            let mbps = |rate: f64| format!("{:.0}", (rate / 1e6).floor());
            let (by_spread, by_current, rate, set_by) = match limits.get(cell) {
                Some((by_current, branch)) => {
                    let by_spread = *prbs
                        .get(cell)
                        .and_then(|corners| corners.get(corner))
                        .ok_or_else(|| anyhow!("no PRBS7 rate of {cell} at {corner}"))?;
                    let (rate, set_by) = if *by_current < by_spread { (*by_current, format!("current in {branch}")) } else { (by_spread, "PRBS7".to_string()) };
                    (mbps(by_spread), mbps(*by_current), mbps(rate), set_by)
                }
                None => ("-".to_string(), "-".to_string(), "-".to_string(), "no stage".to_string()),
            };
            writeln!(
                out,
                "| {cell} | {corner} | {} | {} | {} | {:+.1} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {by_spread} | {by_current} | {rate} | {set_by} |",
                f.load_pf,
                ps(f.clock_rise),
                ps(f.clock_fall),
                (f.clock_rise - f.clock_fall) * 1e3,
                ps(f.clear),
                ps(f.setup[0]),
                ps(f.setup[1]),
                ps(f.hold[0]),
                ps(f.hold[1]),
                ps(f.recovery),
                ps(f.removal),
                ps(f.clock_high),
                ps(f.clock_low),
                ps(f.reset_low)
            )
            .unwrap();
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("expected a failure"))
    }

    #[test]
    fn prbs7_has_its_period_and_balance() {
        let bits = prbs7();
        assert_eq!(bits.len(), 127);
        assert_eq!(bits.iter().filter(|b| **b).count(), 64);
        // the longest run of ones is seven, of zeros six
        let text: String = bits.iter().map(|b| if *b { '1' } else { '0' }).collect();
        let twice = format!("{text}{text}");
        assert!(twice.contains("1111111") && !twice.contains("11111111"));
        assert!(twice.contains("000000") && !twice.contains("0000000"));
    }

    // A maximal sequence of degree 7 repeats after exactly 127 bits and holds,
    // around its circle, 2^(5-k) runs of length k of each level for k up to
    // 5, one run of six zeros and one of seven ones.
    #[test]
    fn prbs7_repeats_after_127_bits_with_the_runs_of_a_maximal_sequence() {
        let bits = prbs7();
        for shift in 1..127 {
            assert!((0..127).any(|k| bits[k] != bits[(k + shift) % 127]), "repeats after {shift}");
        }
        let start = (0..127).find(|&k| bits[k] != bits[(k + 126) % 127]).unwrap();
        let mut runs: std::collections::BTreeMap<(bool, usize), usize> = Default::default();
        let mut length = 0;
        for step in 0..127 {
            let k = (start + step) % 127;
            length += 1;
            if bits[(k + 1) % 127] != bits[k] {
                *runs.entry((bits[k], length)).or_default() += 1;
                length = 0;
            }
        }
        for level in [false, true] {
            for k in 1..=5 {
                assert_eq!(runs.get(&(level, k)), Some(&(1 << (5 - k))), "{level} {k}");
            }
        }
        assert_eq!(runs.get(&(true, 7)), Some(&1));
        assert_eq!(runs.get(&(false, 6)), Some(&1));
        assert_eq!(runs.values().sum::<usize>(), 64);
    }

    #[test]
    fn spread_just_past_the_limit_fails_the_rate() {
        // 2.1 ps at the shorter period fails, 1.9 ps at the longer passes
        let rate = max_rate(&[(1e-9, 2.1e-12), (2e-9, 1.9e-12), (3e-9, 0.1e-12)]).unwrap();
        assert!(rate < 1.0 / 1e-9 && rate > 1.0 / 2e-9, "{rate}");
        let rate = max_rate(&[(1e-9, 5e-12), (2e-9, 2.1e-12), (3e-9, 1.9e-12)]).unwrap();
        assert!(rate < 1.0 / 2e-9 && rate > 1.0 / 3e-9, "{rate}");
    }

    #[test]
    fn the_rate_needs_every_longer_period_to_pass_in_either_order() {
        let points = [(3e-9, 2.5e-12), (1e-9, 9e-12), (2e-9, 1e-12), (4e-9, 0.5e-12)];
        let rate = max_rate(&points).unwrap();
        assert!(rate < 1.0 / 3e-9 && rate > 1.0 / 4e-9, "{rate}");
        let mut reversed = points;
        reversed.reverse();
        assert_eq!(max_rate(&reversed).unwrap(), rate);
    }

    #[test]
    fn a_period_without_crossings_fails_and_the_next_one_stands() {
        let rate = max_rate(&[(0.5e-9, f64::INFINITY), (1e-9, 1e-12), (2e-9, 0.5e-12)]).unwrap();
        assert_eq!(rate, 1.0 / 1e-9);
    }

    #[test]
    fn a_grid_that_never_or_always_passes_fails() {
        assert!(message(max_rate(&[(1e-9, 3e-12), (2e-9, 2.1e-12)])).contains("longest period"));
        assert!(message(max_rate(&[(1e-9, 1e-12), (2e-9, 0.5e-12)])).contains("shortest period"));
        assert!(message(max_rate(&[(1e-9, f64::NAN), (2e-9, 0.5e-12)])).contains("not a positive"));
    }

    #[test]
    fn spread_takes_the_worse_polarity_in_either_order() {
        assert_eq!(spread(&[1.0, 4.0], &[2.0, 3.0]).unwrap(), 3.0);
        assert_eq!(spread(&[2.0, 3.0], &[1.0, 4.0]).unwrap(), 3.0);
        assert!(message(spread(&[1.0], &[1.0, 2.0])).contains("too few"));
    }

    #[test]
    fn current_limit_picks_the_least_rated_branch_in_either_order() {
        let a = ("bu".to_string(), 1e-12, 0.2e-3);
        let b = ("VDD".to_string(), 2e-12, 0.18e-3);
        let (rate, branch, _) = current_limit(&[a.clone(), b.clone()]).unwrap();
        assert_eq!(branch, "VDD");
        assert!((rate - 2.0 * 0.18e-3 / 2e-12).abs() < 1.0);
        assert_eq!(current_limit(&[b, a]).unwrap().1, "VDD");
        assert!(message(current_limit(&[("Y".into(), 0.0, 0.2e-3)])).contains("positive"));
        assert!(message(current_limit(&[])).contains("no branch"));
    }

    #[test]
    fn a_branch_just_past_its_rating_fails() {
        // 1 pC a cycle at 0.2 mA: 400 Mb/s exactly
        assert!(within_rating(1e-12, 0.2e-3, 399e6));
        assert!(within_rating(1e-12, 0.2e-3, 400e6));
        assert!(!within_rating(1e-12, 0.2e-3, 401e6));
    }

    #[test]
    fn hand_current_catches_a_factor_of_two() {
        // 1 pF at 1.2 V and 100 MHz is 120 uA, with 1.2 nW of leakage 1 nA more
        let hand = hand_current(1e-12, 1.2, 100e6, 1.2e-9);
        assert!((hand - 120.001e-6).abs() < 1e-12);
        against_hand(hand * 1.09, hand).unwrap();
        against_hand(hand * 0.91, hand).unwrap();
        assert!(message(against_hand(hand * 1.11, hand)).contains("apart"));
        assert!(message(against_hand(hand * 2.0, hand)).contains("apart"));
        assert!(message(against_hand(hand / 2.0, hand)).contains("apart"));
    }

    #[test]
    fn mismatch_is_rise_minus_fall() {
        assert_eq!(mismatch(3.0, 1.0), 2.0);
        assert_eq!(mismatch(1.0, 3.0), -2.0);
    }

    fn flop(clock_rise: f64) -> liberty::FlopFigures {
        liberty::FlopFigures {
            load_pf: 1.0,
            clock_rise,
            clock_fall: 0.7,
            clear: 0.6,
            setup: [0.1, 0.12],
            hold: [0.02, 0.03],
            recovery: 0.09,
            removal: 0.05,
            clock_high: 0.2,
            clock_low: 0.25,
            reset_low: 0.3,
        }
    }

    fn libraries(corners: &[&str], cells: &[&str]) -> Vec<(String, liberty::FlopFiguresOf)> {
        corners.iter().map(|c| (c.to_string(), cells.iter().map(|n| (n.to_string(), flop(0.73))).collect())).collect()
    }

    fn prbs(typ: f64, slow: f64, fast: f64) -> BTreeMap<String, BTreeMap<String, f64>> {
        let rates = BTreeMap::from([("typ".to_string(), typ), ("slow".to_string(), slow), ("fast".to_string(), fast)]);
        BTreeMap::from([("shodfr_bt".to_string(), rates)])
    }

    #[test]
    fn registered_rows_give_the_mismatch_and_the_lower_rate() {
        let limits = BTreeMap::from([("shodfr_bt".to_string(), (201.7e6, "PAD, the whole net".to_string()))]);
        let text = registered_table(&libraries(&["typ", "slow", "fast"], &["shdfr", "shodfr_bt"]), &limits, &prbs(1100.9e6, 700.2e6, 1500e6)).unwrap();
        assert!(
            text.contains("| shodfr_bt | fast | 1 | 730.0 | 700.0 | +30.0 | 600.0 | 100.0 | 120.0 | 20.0 | 30.0 | 90.0 | 50.0 | 200.0 | 250.0 | 300.0 | 1500 | 201 | 201 | current in PAD, the whole net |"),
            "{text}"
        );
        assert!(text.contains("| shdfr | typ | 1 | 730.0 |") && text.contains("| - | - | - | no stage |"));
        // the current reader finds the registered row
        assert_eq!(crate::current::datasheet_rate(&text, "shodfr_bt").unwrap(), 201e6);

        // with the current limit above, the PRBS7 rate sets it, corner by corner
        let limits = BTreeMap::from([("shodfr_bt".to_string(), (900.5e6, "PAD, the whole net".to_string()))]);
        let text = registered_table(&libraries(&["typ", "slow", "fast"], &["shodfr_bt"]), &limits, &prbs(1100.9e6, 700.2e6, 1500e6)).unwrap();
        assert!(text.contains("| 1100 | 900 | 900 | current in PAD, the whole net |"), "{text}");
        assert!(text.contains("| 700 | 900 | 700 | PRBS7 |"), "{text}");
        assert_eq!(crate::timing::datasheet_rate(&text).unwrap(), 700e6);
        assert_eq!(crate::current::datasheet_rate(&text, "shodfr_bt").unwrap(), 900e6);
    }

    #[test]
    fn registered_rows_need_every_corner_and_cell() {
        let limits = BTreeMap::new();
        let none = BTreeMap::new();
        assert!(message(registered_table(&libraries(&["typ", "fast"], &["shdfr"]), &limits, &none)).contains("typ, slow and fast"));
        assert!(message(registered_table(&libraries(&["typ", "slow", "fast"], &[]), &limits, &none)).contains("no registered cell"));
        let mut uneven = libraries(&["typ", "slow", "fast"], &["shdfr"]);
        uneven[2].1.clear();
        assert!(message(registered_table(&uneven, &limits, &none)).contains("fast Liberty has no registered cell shdfr"));

        // a cell with a stage needs its PRBS7 rate at every corner
        let limits = BTreeMap::from([("shodfr_bt".to_string(), (201.7e6, "PAD".to_string()))]);
        let all = libraries(&["typ", "slow", "fast"], &["shodfr_bt"]);
        assert!(message(registered_table(&all, &limits, &none)).contains("no PRBS7 rate of shodfr_bt at typ"));
        let mut partial = prbs(1e9, 1e9, 1e9);
        partial.get_mut("shodfr_bt").unwrap().remove("slow");
        assert!(message(registered_table(&all, &limits, &partial)).contains("no PRBS7 rate of shodfr_bt at slow"));
    }

    #[test]
    fn missing_figures_fail_the_table() {
        assert!(message(table(&[json!({"corner": "typ", "cells": {}})], &BTreeMap::new(), "a test")).contains("typ, slow and fast"));
        let corner = |name: &str, cells: Value| json!({"corner": name, "cells": cells});
        let corners = [corner("typ", json!({"shbinv_nx1": {}})), corner("slow", json!({})), corner("fast", json!({}))];
        assert!(message(table(&corners, &BTreeMap::new(), "a test")).contains("no datasheet figures"));
    }
}
