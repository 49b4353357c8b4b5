use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::char::{self, Arc, Cell, Event, Kind, Results, Schedule, MAX_STEP_PS, OPTIONS, SLEWS_NS};
use crate::corner::Corner;
use crate::spice;

// GRID
// Q drives core-side logic: loads of 0.1 to 1 times 0.05 pF. The constraint
// and pulse-width tables take the first and last index slews.

pub const MAX_LOAD: f64 = 0.05e-12;
pub const CONSTRAINT_SLEWS: [usize; 2] = [0, 2];
pub const CEILINGS: [u64; 3] = [450_000, 450_000, 450_000]; // typ, slow, fast

// PASS TESTS
// A capture counts when Q takes the right value within 5 ps of its delay for
// data that settled 1 ns earlier; a removal when Q holds its reset value with
// no glitch over a tenth of the swing.

pub const PUSH_OUT: f64 = 5e-12;
pub const GLITCH_SHARE: f64 = 0.1;
pub const RESOLUTION: f64 = 2e-12;
pub const CLEARANCE: f64 = 1e-9;

// A pulse passes when Q takes the right value no more than 5 ps later than
// after a 2 ns pulse. At slow the master still settles after 1 ns low, so a
// wider pulse is quicker than that reference and must not fail for it.
pub const PULSE_REFERENCE: f64 = 2e-9;

pub fn pulse_passes(right_value: bool, push_out: f64) -> bool {
    right_value && push_out <= PUSH_OUT
}

pub fn capture_passes(right_value: bool, push_out: f64) -> bool {
    right_value && push_out.abs() <= PUSH_OUT
}

pub fn hold_passes(glitch_share: f64) -> bool {
    glitch_share <= GLITCH_SHARE
}

// time between the edges of the delay transients, long enough for Q to
// settle into 0.05 pF
fn gap(corner: &Corner) -> f64 {
    match corner.name {
        "slow" => 5e-9,
        _ => 3e-9,
    }
}

// prep edges of the search cycles
fn prep(corner: &Corner) -> f64 {
    match corner.name {
        "slow" => 1.5e-9,
        _ => 1e-9,
    }
}

// DELAY SCHEDULE
// For each slew: CLK captures 1 and then 0 (the two Q edges), captures 1
// again at the quick slew, and RESET_B clears it; then once more with CLK
// high, where the clear takes the master's path, and the slower counts.

pub fn schedule(corner: &Corner) -> Schedule {
    let gap = gap(corner);
    let quick = SLEWS_NS[0] * 1e-9;
    let mut events = vec![];
    let mut at = 1e-9;
    let mut push = |pin, rising, slew, arc| {
        events.push(Event { pin, at, rising, slew, arc });
        at += gap;
    };
    push("RESET_B", true, quick, None);
    push("D", true, quick, None);
    for (k, slew) in SLEWS_NS.iter().enumerate() {
        let slew = slew * 1e-9;
        push("CLK", true, slew, Some(Arc { kind: Kind::Clock, output_rising: true, slew: k }));
        push("CLK", false, slew, None);
        push("D", false, quick, None);
        push("CLK", true, slew, Some(Arc { kind: Kind::Clock, output_rising: false, slew: k }));
        push("CLK", false, slew, None);
        push("D", true, quick, None);
        push("CLK", true, quick, None);
        push("CLK", false, quick, None);
        push("RESET_B", false, slew, Some(Arc { kind: Kind::Clear, output_rising: false, slew: k }));
        push("RESET_B", true, slew, None);
        push("CLK", true, quick, None);
        push("RESET_B", false, slew, Some(Arc { kind: Kind::Clear, output_rising: false, slew: k }));
        push("RESET_B", true, slew, None);
        push("CLK", false, quick, None);
    }
    Schedule { events, pulls: vec![], stop: at }
}

// STATES
// Two copies of the cell, one started with Q low and one with Q high, so that
// each input state's leakage is the mean of both stored values.

const STORED: [(&str, bool); 6] = [("m1", false), ("m2", true), ("f1", false), ("s1", true), ("s2", false), ("f2", true)]; // levels for Q low

pub fn aux_deck(cell: &Cell, corner: &Corner, netlist: &Path) -> String {
    let vdd = corner.vdd;
    let mut deck = String::new();
    writeln!(deck, "* shoreflop char: {} at {}, states", cell.name, corner.label()).unwrap();
    deck.push_str(&corner.header());
    writeln!(deck, "{OPTIONS}").unwrap();
    writeln!(deck, ".include {}", netlist.display()).unwrap();
    writeln!(deck, "vvss vss 0 0").unwrap();
    for copy in 0..2 {
        writeln!(deck, "vvdd{copy} vdd{copy} 0 {vdd}").unwrap();
        for pin in cell.inputs() {
            let node = pin.to_lowercase();
            writeln!(deck, "v{node}{copy} {node}{copy} 0 dc 0").unwrap();
        }
        writeln!(deck, "x{copy} d{copy} clk{copy} reset_b{copy} q{copy} vdd{copy} vss {}", cell.name).unwrap();
        let high = copy == 1;
        let sets: Vec<String> =
            STORED.iter().map(|(node, low_level)| format!("v(x{copy}.{node})={}", if *low_level != high { vdd } else { 0.0 })).collect();
        writeln!(deck, ".nodeset {}", sets.join(" ")).unwrap();
    }
    deck.push_str(".end\n");
    deck
}

pub fn state_script(out: &mut String, cell: &Cell, vdd: f64) {
    for (k, state) in char::states(cell).iter().enumerate() {
        for copy in 0..2 {
            for (pin, high) in &state.inputs {
                writeln!(out, "alter v{}{copy} dc = {}", pin.to_lowercase(), if *high { vdd } else { 0.0 }).unwrap();
            }
        }
        writeln!(out, "op").unwrap();
        for copy in 0..2 {
            let mut power = format!("-{vdd}*i(vvdd{copy})");
            for (pin, high) in &state.inputs {
                if *high {
                    write!(power, " - {vdd}*i(v{}{copy})", pin.to_lowercase()).unwrap();
                }
            }
            writeln!(out, "let leak_{}_s{k}_q{copy} = {power}", cell.name).unwrap();
            writeln!(out, "let vq_{}_s{k}_q{copy} = v(q{copy})", cell.name).unwrap();
            writeln!(out, "print leak_{0}_s{k}_q{copy} vq_{0}_s{k}_q{copy}", cell.name).unwrap();
        }
        writeln!(out, "destroy all").unwrap();
    }
}

pub fn leakage(cell: &Cell, corner: &Corner, measures: &BTreeMap<String, f64>, results: &mut Results) -> Result<()> {
    let vdd = corner.vdd;
    for (k, state) in char::states(cell).into_iter().enumerate() {
        let cleared = state.inputs.iter().any(|(pin, high)| *pin == "RESET_B" && !high);
        let mut sum = 0.0;
        for copy in 0..2 {
            let name = format!("leak_{}_s{k}_q{copy}", cell.name);
            let watts = *measures.get(&name).ok_or_else(|| anyhow!("ngspice printed no {name}"))?;
            let q = *measures.get(&format!("vq_{}_s{k}_q{copy}", cell.name)).ok_or_else(|| anyhow!("ngspice printed no Q level for {name}"))?;
            if watts <= 0.0 {
                bail!("{}: leakage {watts:e} W in state {} is not positive", cell.name, state.label());
            }
            // the stored value must hold, but RESET_B low clears it
            let high = copy == 1 && !cleared;
            let rail = if high { vdd } else { 0.0 };
            if (q - rail).abs() > GLITCH_SHARE * vdd {
                bail!("{}: Q stood at {q:.3} V in state {} started with Q={}, not at {rail} V", cell.name, state.label(), copy);
            }
            sum += watts;
        }
        results.leakage.push((state, sum / 2.0));
    }
    Ok(())
}

// SEARCHES
// Each limit is the least gap (or pulse width) that passes: a row of gaps
// across successive cycles of one transient, with a reference cycle 1 ns
// clear, then bisection to 2 ps, each refining transient carrying the next
// step of every search. Q drives the lightest load.

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Check {
    Setup,     // D before CLK
    Hold,      // D after CLK
    Recovery,  // RESET_B rises before CLK
    Removal,   // RESET_B rises after CLK, Q holds 0
    ClockHigh, // CLK high pulse
    ClockLow,  // CLK low pulse
    ResetLow,  // RESET_B low pulse
}

impl Check {
    pub fn label(&self) -> &'static str {
        match self {
            Check::Setup => "setup",
            Check::Hold => "hold",
            Check::Recovery => "recovery",
            Check::Removal => "removal",
            Check::ClockHigh => "clock_high",
            Check::ClockLow => "clock_low",
            Check::ResetLow => "reset_low",
        }
    }

    pub fn pulse(&self) -> bool {
        matches!(self, Check::ClockHigh | Check::ClockLow | Check::ResetLow)
    }

    // first and last gap of the row, and its step. The settling tail of the
    // master latch puts the 5 ps push-out far out (setup near 0.4 ns at typ, against
    // a clock-to-Q of 0.49 ns), so the rows are wide and coarse.
    fn row(&self, corner: &Corner) -> (f64, f64, f64) {
        let scale = match corner.name {
            "slow" => 2.0,
            "fast" => 0.75,
            _ => 1.0,
        };
        let (low, high) = match self {
            Check::Setup | Check::Recovery => (-400e-12, 1200e-12),
            Check::Hold | Check::Removal => (-400e-12, 800e-12),
            _ => return (50e-12, 1850e-12, 200e-12),
        };
        (low * scale, high * scale, 200e-12 * scale)
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Search {
    pub check: Check,
    pub rising: bool, // D's or RESET_B's edge; for a pulse, the side state (D high, or CLK high)
    pub constrained: usize, // slew index of D or RESET_B, or of the pulsed pin
    pub related: usize, // CLK's slew index
}

impl Search {
    // the Liberty entry: check, edge, constrained and related slew index
    pub fn entry(&self) -> String {
        let edge = match self.check {
            Check::Setup | Check::Hold => self.rising,
            Check::Recovery | Check::Removal | Check::ClockHigh => true,
            Check::ClockLow | Check::ResetLow => false,
        };
        entry_name(self.check, edge, self.constrained, self.related)
    }

    pub fn label(&self) -> String {
        format!("{} {} (side {})", self.entry(), if self.rising { "rise" } else { "fall" }, u8::from(self.rising))
    }
}

pub fn entry_name(check: Check, rising: bool, constrained: usize, related: usize) -> String {
    format!("{}/{}/c{constrained}/r{related}", check.label(), if rising { "rise" } else { "fall" })
}

pub fn searches() -> Vec<Search> {
    let mut found = vec![];
    for check in [Check::Setup, Check::Hold, Check::Recovery, Check::Removal] {
        let edges: &[bool] = if matches!(check, Check::Setup | Check::Hold) { &[true, false] } else { &[true] };
        for rising in edges {
            for constrained in CONSTRAINT_SLEWS {
                for related in CONSTRAINT_SLEWS {
                    found.push(Search { check, rising: *rising, constrained, related });
                }
            }
        }
    }
    for check in [Check::ClockHigh, Check::ClockLow, Check::ResetLow] {
        for side in [true, false] {
            for slew in CONSTRAINT_SLEWS {
                found.push(Search { check, rising: side, constrained: slew, related: slew });
            }
        }
    }
    found
}

// CYCLES
// Each cycle starts with CLK and D low and RESET_B high, sets its state with
// quick edges, runs the race and returns to that start.

#[derive(Clone, Copy, Debug)]
struct Edge {
    pin: &'static str,
    at: f64, // 50 % point
    rising: bool,
    slew: f64,
}

#[derive(Clone, Debug)]
struct Cycle {
    edges: Vec<Edge>,
    settled: f64, // Q stands at q_from here
    mark: f64,    // Q's delay runs from this edge
    q_from: bool,
    q_to: bool,
    end: f64, // Q read here, before the return edges
    length: f64,
}

fn slew(index: usize) -> f64 {
    SLEWS_NS[index] * 1e-9
}

fn cycle(search: &Search, gap: f64, corner: &Corner) -> Cycle {
    let p = prep(corner);
    let quick = slew(0);
    let longest = char::ramp(slew(SLEWS_NS.len() - 1));
    let race = 5.0 * p + CLEARANCE + longest;
    let after = race + PULSE_REFERENCE + longest + p;
    let mut edges = vec![];
    let mut edge = |pin, at, rising, slew| edges.push(Edge { pin, at, rising, slew });
    let (c, r) = (slew(search.constrained), slew(search.related));

    // state
    let reset = |edge: &mut dyn FnMut(&'static str, f64, bool, f64)| {
        edge("RESET_B", p, false, quick);
        edge("RESET_B", 2.0 * p, true, quick);
    };
    let load_one = |edge: &mut dyn FnMut(&'static str, f64, bool, f64)| {
        edge("D", p, true, quick);
        edge("CLK", 2.0 * p, true, quick);
        edge("CLK", 3.0 * p, false, quick);
    };
    let (mark, q_from, q_to);
    match (search.check, search.rising) {
        (Check::Setup, true) => {
            reset(&mut edge);
            edge("D", race - gap, true, c);
            edge("CLK", race, true, r);
            edge("CLK", after, false, quick);
            edge("D", after + p, false, quick);
            (mark, q_from, q_to) = (race, false, true);
        }
        (Check::Setup, false) => {
            load_one(&mut edge);
            edge("D", race - gap, false, c);
            edge("CLK", race, true, r);
            edge("CLK", after, false, quick);
            (mark, q_from, q_to) = (race, true, false);
        }
        (Check::Hold, true) => {
            load_one(&mut edge);
            edge("D", 4.0 * p, false, quick);
            edge("CLK", race, true, r);
            edge("D", race + gap, true, c);
            edge("CLK", after, false, quick);
            edge("D", after + p, false, quick);
            (mark, q_from, q_to) = (race, true, false);
        }
        (Check::Hold, false) => {
            reset(&mut edge);
            edge("D", 3.0 * p, true, quick);
            edge("CLK", race, true, r);
            edge("D", race + gap, false, c);
            edge("CLK", after, false, quick);
            (mark, q_from, q_to) = (race, false, true);
        }
        (Check::Recovery, _) => {
            edge("D", p, true, quick);
            edge("RESET_B", 2.0 * p, false, quick);
            edge("RESET_B", race - gap, true, c);
            edge("CLK", race, true, r);
            edge("CLK", after, false, quick);
            edge("D", after + p, false, quick);
            (mark, q_from, q_to) = (race, false, true);
        }
        (Check::Removal, _) => {
            edge("D", p, true, quick);
            edge("RESET_B", 2.0 * p, false, quick);
            edge("CLK", race, true, r);
            edge("RESET_B", race + gap, true, c);
            edge("CLK", after, false, quick);
            edge("D", after + p, false, quick);
            (mark, q_from, q_to) = (race, false, false);
        }
        (Check::ClockHigh, true) => {
            reset(&mut edge);
            edge("D", 3.0 * p, true, quick);
            edge("CLK", race, true, c);
            edge("CLK", race + gap, false, c);
            edge("D", after, false, quick);
            (mark, q_from, q_to) = (race, false, true);
        }
        (Check::ClockHigh, false) => {
            load_one(&mut edge);
            edge("D", 4.0 * p, false, quick);
            edge("CLK", race, true, c);
            edge("CLK", race + gap, false, c);
            (mark, q_from, q_to) = (race, true, false);
        }
        (Check::ClockLow, true) => {
            reset(&mut edge);
            edge("CLK", 3.0 * p, true, quick);
            edge("D", 4.0 * p, true, quick);
            edge("CLK", race, false, c);
            edge("CLK", race + gap, true, c);
            edge("CLK", after, false, quick);
            edge("D", after + p, false, quick);
            (mark, q_from, q_to) = (race + gap, false, true);
        }
        (Check::ClockLow, false) => {
            edge("D", p, true, quick);
            edge("CLK", 2.0 * p, true, quick);
            edge("D", 3.0 * p, false, quick);
            edge("CLK", race, false, c);
            edge("CLK", race + gap, true, c);
            edge("CLK", after, false, quick);
            (mark, q_from, q_to) = (race + gap, true, false);
        }
        (Check::ResetLow, false) => {
            load_one(&mut edge);
            edge("RESET_B", race, false, c);
            edge("RESET_B", race + gap, true, c);
            edge("D", after, false, quick);
            (mark, q_from, q_to) = (race, true, false);
        }
        (Check::ResetLow, true) => {
            edge("D", p, true, quick);
            edge("CLK", 2.0 * p, true, quick);
            edge("RESET_B", race, false, c);
            edge("RESET_B", race + gap, true, c);
            edge("CLK", after, false, quick);
            edge("D", after + p, false, quick);
            (mark, q_from, q_to) = (race, true, false);
        }
    }
    let first = edges.iter().filter(|e| e.at > 4.5 * p).map(|e| e.at - char::ramp(e.slew) / 2.0).fold(f64::INFINITY, f64::min);
    Cycle { edges, settled: first - 1e-12, mark, q_from, q_to, end: after - char::ramp(quick), length: after + 2.5 * p }
}

// PWL of one input: the sum of its ramps, so that a pulse shorter than its
// edges is a runt, as signoff draws it
fn pwl(edges: &[Edge], pin: &str, start_high: bool, vdd: f64) -> Result<String> {
    let mut own: Vec<&Edge> = edges.iter().filter(|e| e.pin == pin).collect();
    own.sort_by(|a, b| a.at.total_cmp(&b.at));
    let mut level = start_high;
    for edge in &own {
        if edge.rising == level {
            bail!("{pin} moves {} at {:.4} ns while already there", if edge.rising { "up" } else { "down" }, edge.at * 1e9);
        }
        level = edge.rising;
    }
    let mut times = vec![0.0];
    for edge in &own {
        let ramp = char::ramp(edge.slew);
        times.push(edge.at - ramp / 2.0);
        times.push(edge.at + ramp / 2.0);
    }
    times.sort_by(f64::total_cmp);
    times.dedup_by(|a, b| (*a - *b).abs() < 1e-16);
    let share = |t: f64| -> f64 {
        let mut sum = if start_high { 1.0 } else { 0.0 };
        for edge in &own {
            let ramp = char::ramp(edge.slew);
            let part = ((t - (edge.at - ramp / 2.0)) / ramp).clamp(0.0, 1.0);
            sum += if edge.rising { part } else { -part };
        }
        sum.clamp(0.0, 1.0)
    };
    let words: Vec<String> = times.iter().map(|t| format!("{t:.6e} {:.6}", share(*t) * vdd)).collect();
    Ok(format!("pwl({})", words.join(" ")))
}

#[derive(Clone, Copy, Debug)]
struct Outcome {
    right: bool,
    delay: Option<f64>,
    glitch: f64, // share of the swing
}

// one transient of cycles, each (search, gap)
fn run_cycles(cell: &Cell, corner: &Corner, netlist: &Path, runs: &Path, tag: &str, cycles: &[(usize, f64)], searches: &[Search], results: &mut Results) -> Result<Vec<Outcome>> {
    let vdd = corner.vdd;
    let mut edges = vec![Edge { pin: "RESET_B", at: 0.5e-9, rising: true, slew: slew(0) }];
    let mut placed = vec![];
    let mut start = 1e-9;
    for (index, gap) in cycles {
        let found = cycle(&searches[*index], *gap, corner);
        edges.extend(found.edges.iter().map(|e| Edge { at: e.at + start, ..*e }));
        placed.push((start, found.clone()));
        start += found.length;
    }
    let stop = start;

    let mut deck = String::new();
    deck.push_str(&char::deck_head(&format!("shoreflop char: {} searches at {}", cell.name, corner.label()), corner, netlist));
    for pin in cell.inputs() {
        writeln!(deck, "v{} {} 0 {}", pin.to_lowercase(), pin.to_lowercase(), pwl(&edges, pin, false, vdd)?).unwrap();
    }
    writeln!(deck, "x1 {} {}", cell.ports(), cell.name).unwrap();
    writeln!(deck, "cl q 0 {:e}", cell.loads()[0]).unwrap();
    deck.push_str(".end\n");

    let name = format!("char_{}_{}_{tag}", corner.name, cell.name);
    let mut script = String::new();
    writeln!(script, "* shoreflop char session, {} searches, {}", cell.name, corner.label()).unwrap();
    script.push_str(".control\nset wr_singlescale\nset wr_vecnames\nsource search.cir\n");
    char::transient(&mut script, tag, stop, MAX_STEP_PS * 1e-12, "v(q)");
    script.push_str("quit\n.endc\n.end\n");
    let session = spice::session(runs, &name, &script, &[("search.cir".into(), deck)])?;
    let counts = char::point_lines(&session.log)?;
    let waves = char::read_waves(&session.dir, tag, &counts).with_context(|| format!("log {}", session.path.display()))?;
    char::reached(&waves, stop).with_context(|| format!("{tag} (log {})", session.path.display()))?;
    results.points += waves.time.len() as u64;
    results.transients += 1;

    let mut outcomes = vec![];
    for ((index, gap), (start, found)) in cycles.iter().zip(&placed) {
        let at = |t: f64| start + t;
        let rail = |high: bool| if high { vdd } else { 0.0 };
        let before = waves.value_at("v(q)", at(found.settled))?;
        if (before - rail(found.q_from)).abs() > 0.02 * vdd {
            bail!("{tag}: Q stood at {before:.3} V before the race of {} at {:.1} ps, not at {} V", searches[*index].label(), gap * 1e12, rail(found.q_from));
        }
        let end = waves.value_at("v(q)", at(found.end))?;
        let right = (end > vdd / 2.0) == found.q_to;
        let q = waves.column("v(q)")?;
        let mut glitch: f64 = 0.0;
        for (t, v) in waves.time.iter().zip(q) {
            if *t >= at(found.settled) && *t <= at(found.end) {
                glitch = glitch.max((v - rail(found.q_from)).abs() / vdd);
            }
        }
        let delay = if found.q_from == found.q_to {
            None
        } else {
            let mut last = None;
            let mut from = at(found.settled);
            while let Some(t) = waves.crossing("v(q)", vdd / 2.0, found.q_to, from, at(found.end))? {
                last = Some(t - at(found.mark));
                from = t + 1e-15;
            }
            last
        };
        outcomes.push(Outcome { right, delay, glitch });
    }
    Ok(outcomes)
}

fn passes(search: &Search, outcome: &Outcome, reference: Option<f64>) -> bool {
    match (search.check, outcome.delay, reference) {
        (Check::Removal, _, _) => outcome.right && hold_passes(outcome.glitch),
        (check, Some(delay), Some(reference)) if check.pulse() => pulse_passes(outcome.right, delay - reference),
        (_, Some(delay), Some(reference)) => capture_passes(outcome.right, delay - reference),
        _ => false,
    }
}

pub fn search(cell: &Cell, corner: &Corner, netlist: &Path, runs: &Path, results: &mut Results) -> Result<()> {
    let searches = searches();

    // the row and a reference cycle of every search
    let mut rows = vec![];
    let mut plan = vec![];
    for (index, search) in searches.iter().enumerate() {
        let (low, high, step) = search.check.row(corner);
        let count = ((high - low) / step).round() as usize;
        let row: Vec<f64> = (0..=count).map(|k| low + step * k as f64).collect();
        let reference = if search.check.pulse() { PULSE_REFERENCE } else { CLEARANCE };
        plan.push((index, reference));
        plan.extend(row.iter().map(|gap| (index, *gap)));
        rows.push(row);
    }
    let outcomes = run_cycles(cell, corner, netlist, runs, "sweep", &plan, &searches, results)?;
    let mut references = vec![None; searches.len()];
    let mut found: Vec<Vec<(f64, bool)>> = vec![vec![]; searches.len()];
    for ((index, gap), outcome) in plan.iter().zip(&outcomes) {
        let search = &searches[*index];
        if references[*index].is_none() {
            let ok = outcome.right && (search.check == Check::Removal || outcome.delay.is_some()) && (search.check != Check::Removal || hold_passes(outcome.glitch));
            if !ok {
                bail!("{}: the reference cycle at {:.0} ps fails ({outcome:?})", search.label(), gap * 1e12);
            }
            references[*index] = Some(outcome.delay);
            continue;
        }
        let ok = passes(&searches[*index], outcome, references[*index].flatten());
        found[*index].push((*gap, ok));
    }

    // brackets: the last failing gap of the row and the next one
    let mut brackets = vec![];
    let mut unbracketed = vec![];
    for (index, points) in found.iter().enumerate() {
        let row: Vec<String> = points.iter().map(|(gap, ok)| format!("{:.0}{}", gap * 1e12, if *ok { "+" } else { "-" })).collect();
        match points.iter().rposition(|(_, ok)| !ok) {
            Some(last) if last + 1 < points.len() => brackets.push((points[last].0, points[last + 1].0)),
            _ => unbracketed.push(format!("{}: {}", searches[index].label(), row.join(" "))),
        }
    }
    if !unbracketed.is_empty() {
        bail!("the row does not bracket {} of {} searches (gap in ps, + passes):\n{}", unbracketed.len(), searches.len(), unbracketed.join("\n"));
    }

    // bisection, every open search in one transient
    let mut step = 0;
    while brackets.iter().any(|(fail, pass)| pass - fail > RESOLUTION) {
        step += 1;
        let plan: Vec<(usize, f64)> =
            brackets.iter().enumerate().filter(|(_, (fail, pass))| pass - fail > RESOLUTION).map(|(index, (fail, pass))| (index, (fail + pass) / 2.0)).collect();
        let outcomes = run_cycles(cell, corner, netlist, runs, &format!("refine{step}"), &plan, &searches, results)?;
        for ((index, gap), outcome) in plan.iter().zip(&outcomes) {
            let ok = passes(&searches[*index], outcome, references[*index].flatten());
            let bracket = &mut brackets[*index];
            if ok {
                bracket.1 = *gap;
            } else {
                bracket.0 = *gap;
            }
        }
    }

    // the table entries, the larger over side states
    for (search, (_, pass)) in searches.iter().zip(&brackets) {
        let entry = results.constraints.entry(search.entry()).or_insert(f64::NEG_INFINITY);
        *entry = entry.max(*pass);
    }
    println!("char {} {}: {} searches, a row and {step} refining transients", corner.name, cell.name, searches.len());
    Ok(())
}

pub fn constraint(results: &Results, check: Check, rising: bool, constrained: usize, related: usize) -> Result<f64> {
    let name = entry_name(check, rising, constrained, related);
    results.constraints.get(&name).copied().ok_or_else(|| anyhow!("no figure for {name}"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::corner;

    #[test]
    fn push_out_within_five_picoseconds_passes() {
        assert!(capture_passes(true, 4.9e-12));
        assert!(capture_passes(true, -4.9e-12));
        assert!(!capture_passes(true, 5.1e-12));
        assert!(!capture_passes(true, -5.1e-12));
    }

    #[test]
    fn a_wrong_value_fails_whatever_its_delay() {
        for push_out in [0.0, 1e-12, 4.9e-12, 50e-12] {
            assert!(!capture_passes(false, push_out));
        }
    }

    #[test]
    fn a_pulse_may_be_quicker_than_its_reference_but_not_5_ps_slower() {
        assert!(pulse_passes(true, 4.9e-12));
        assert!(pulse_passes(true, -20e-12));
        assert!(!pulse_passes(true, 5.1e-12));
        assert!(!pulse_passes(false, 0.0));
    }

    #[test]
    fn a_glitch_over_a_tenth_of_the_swing_fails() {
        assert!(hold_passes(0.09));
        assert!(!hold_passes(0.11));
    }

    #[test]
    fn every_table_entry_has_a_search() {
        let all = searches();
        assert_eq!(all.len(), 36);
        for check in [Check::Setup, Check::Hold] {
            for rising in [true, false] {
                for c in CONSTRAINT_SLEWS {
                    for r in CONSTRAINT_SLEWS {
                        assert!(all.iter().any(|s| s.entry() == entry_name(check, rising, c, r)));
                    }
                }
            }
        }
        assert_eq!(all.iter().filter(|s| s.entry() == entry_name(Check::ClockHigh, true, 0, 0)).count(), 2);
    }

    #[test]
    fn every_cycle_returns_to_its_start() {
        for search in searches() {
            for gap in [-0.3e-9, 0.05e-9, CLEARANCE, PULSE_REFERENCE] {
                if search.check.pulse() && gap <= 0.0 {
                    continue;
                }
                let found = cycle(&search, gap, &corner::SLOW);
                for pin in ["D", "CLK", "RESET_B"] {
                    let moves = found.edges.iter().filter(|e| e.pin == pin).count();
                    assert_eq!(moves % 2, 0, "{} {pin}", search.label());
                    pwl(&found.edges, pin, pin == "RESET_B", 1.2).unwrap();
                }
                assert!(found.edges.iter().all(|e| e.at + char::ramp(e.slew) / 2.0 < found.length));
                assert!(found.settled > 4.0 * prep(&corner::SLOW) && found.end > found.mark);
            }
        }
    }

    #[test]
    fn a_pulse_shorter_than_its_edges_is_a_runt() {
        let edges = [Edge { pin: "CLK", at: 1e-9, rising: true, slew: 0.6e-9 }, Edge { pin: "CLK", at: 1.5e-9, rising: false, slew: 0.6e-9 }];
        let text = pwl(&edges, "CLK", false, 1.0).unwrap();
        let peak = text.trim_start_matches("pwl(").trim_end_matches(')').split_whitespace().skip(1).step_by(2).map(|v| v.parse::<f64>().unwrap()).fold(0.0, f64::max);
        assert!((peak - 0.5).abs() < 1e-6, "{text}");
        assert!(pwl(&[edges[1]], "CLK", false, 1.0).is_err());
    }

    #[test]
    fn delay_schedule_carries_both_q_edges_and_the_clear_at_every_slew() {
        let found = schedule(&corner::TYP);
        for k in 0..SLEWS_NS.len() {
            for (kind, rising) in [(Kind::Clock, true), (Kind::Clock, false), (Kind::Clear, false)] {
                let count = found.events.iter().filter(|e| e.arc.map(|a| a.kind == kind && a.output_rising == rising && a.slew == k).unwrap_or(false)).count();
                assert_eq!(count, if kind == Kind::Clear { 2 } else { 1 });
            }
        }
    }
}
