use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::char::{self, Arc, Cell, Event, Kind, Results, Schedule, OPTIONS, SLEWS_NS};
use crate::corner::Corner;
use crate::spice;

// GRID
// Q drives core-side logic: loads of 0.1 to 1 times 0.05 pF. The constraint
// and pulse-width tables take the first and last index slews.

pub const MAX_LOAD: f64 = 0.05e-12;
pub const CONSTRAINT_SLEWS: [usize; 2] = [0, 2];
pub const CEILINGS: [u64; 3] = [450_000, 450_000, 450_000]; // typ, slow, fast
pub const STAGED_CEILINGS: [u64; 3] = [400_000, 400_000, 400_000];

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
// settle into 0.05 pF and PAD into 1 pF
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

// CHECK SCHEDULE
// CLK captures 1 and then 0 at the middle slew, a delay gap after the edges
// before as in the delay transients, for the checks of a staged cell's merged
// netlist and of its time step; the 1 ps run takes the first edge only.

pub fn check_schedule(corner: &Corner, both: bool) -> Schedule {
    let gap = gap(corner);
    let quick = SLEWS_NS[0] * 1e-9;
    let middle = SLEWS_NS[1] * 1e-9;
    let clock = |at, output_rising| Event { pin: "CLK", at, rising: true, slew: middle, arc: Some(Arc { kind: Kind::Clock, output_rising, slew: 1 }) };
    let quiet = |pin, at, rising| Event { pin, at, rising, slew: quick, arc: None };
    let lead = 0.5e-9;
    let first = lead + gap;
    let mut events = vec![quiet("RESET_B", lead, true), quiet("D", lead, true), clock(first, true)];
    let mut stop = first + gap;
    if both {
        events.extend([quiet("CLK", stop, false), quiet("D", stop, false), clock(stop + gap, false)]);
        stop += 2.0 * gap;
    }
    Schedule { events, pulls: vec![], stop }
}

// STATES
// Two copies of the cell, one started with Q low and one with Q high, so that
// each input state's leakage is the mean of both stored values.

const STORED: [(&str, bool); 6] = [("m1", false), ("m2", true), ("f1", false), ("s1", true), ("s2", false), ("f2", true)]; // levels for Q low
const MASTER_NODES: usize = 3; // the first three of STORED

// A staged cell does not keep its stored value through a plain operating
// point: Newton meets a singular matrix in the HBTs at slow, and gmin
// stepping forgets the nodesets. So each of its states has a deck of its own
// that holds the slave, the stage and PAD by .ic (and the master too with CLK
// high, when it holds the same value) through the operating point of a short
// transient, let go at its start; the supplies are read at its end, once
// settled. The operating point skips Newton's first try, the one that met
// the singular matrix, and goes to gmin stepping at once. Levels for Q low
// and for Q high, as src/circuit.rs names the nodes; bd stays low either way.
pub const STAGE_NODES: [(&str, bool, bool); 6] =
    [("a1", false, true), ("ai", true, false), ("d1", false, true), ("ck", true, false), ("bu", false, true), ("bd", false, false)];
pub const STATE_SETTLE: f64 = 20e-9;
pub const STATE_STEP: f64 = 1e-9;
// the supply current half way and at the end must agree this closely
pub const STATE_SETTLED_SHARE: f64 = 0.01;

// The bare flip-flop uses the same decks: with its doubled devices a plain
// operating point lost the stored value too (Q at 1.2 V in D=1 CLK=0 RESET_B=1
// started with Q low, at typ).
pub fn aux_decks(cell: &Cell, corner: &Corner, netlist: &Path) -> Vec<(String, String)> {
    char::states(cell).iter().enumerate().map(|(k, state)| (format!("{}_aux_s{k}.cir", cell.name), state_deck(cell, corner, netlist, state))).collect()
}

fn state_deck(cell: &Cell, corner: &Corner, netlist: &Path, state: &char::State) -> String {
    let vdd = corner.vdd;
    let rail = |on: bool| if on { vdd } else { 0.0 };
    let level = |pin: &str| state.inputs.iter().any(|(name, high)| *name == pin && *high);
    let mut deck = String::new();
    writeln!(deck, "* shoreflop char: {} at {}, state {}", cell.name, corner.label(), state.label()).unwrap();
    deck.push_str(&corner.header());
    writeln!(deck, "{OPTIONS}").unwrap();
    writeln!(deck, ".option noopiter").unwrap();
    writeln!(deck, ".include {}", netlist.display()).unwrap();
    writeln!(deck, "vvss vss 0 0").unwrap();
    let output = cell.output().to_lowercase();
    for copy in 0..2 {
        writeln!(deck, "vvdd{copy} vdd{copy} 0 {vdd}").unwrap();
        for (pin, high) in &state.inputs {
            let node = pin.to_lowercase();
            writeln!(deck, "v{node}{copy} {node}{copy} 0 dc {}", rail(*high)).unwrap();
        }
        writeln!(deck, "x{copy} d{copy} clk{copy} reset_b{copy} {output}{copy} vdd{copy} vss {}", cell.name).unwrap();

        // RESET_B low clears the copy started high as well
        let high = copy == 1 && level("RESET_B");
        let skip = if level("CLK") { 0 } else { MASTER_NODES };
        let mut holds: Vec<String> = STORED.iter().skip(skip).map(|(node, low_level)| format!("v(x{copy}.{node})={}", rail(*low_level != high))).collect();
        if cell.staged {
            holds.extend(STAGE_NODES.iter().map(|(node, low, high_level)| format!("v(x{copy}.{node})={}", rail(if high { *high_level } else { *low }))));
        }
        holds.push(format!("v({output}{copy})={}", rail(high)));
        writeln!(deck, ".ic {}", holds.join(" ")).unwrap();
    }
    deck.push_str(".end\n");
    deck
}

pub fn state_script(out: &mut String, cell: &Cell, vdd: f64) {
    let output = cell.output().to_lowercase();
    for (k, state) in char::states(cell).iter().enumerate() {
        // the end of the settling transient, and its middle
        writeln!(out, "source {}_aux_s{k}.cir", cell.name).unwrap();
        writeln!(out, "tran 10p {STATE_SETTLE:e} 0 {STATE_STEP:e}").unwrap();
        writeln!(out, "let end = length(time) - 1").unwrap();
        writeln!(out, "let middle = floor(end / 2)").unwrap();
        writeln!(out, "let points_{}_s{k} = length(time)", cell.name).unwrap();
        writeln!(out, "print points_{}_s{k}", cell.name).unwrap();
        for copy in 0..2 {
            let power = |at: &str| {
                let mut power = format!("-{vdd}*i(vvdd{copy}){at}");
                for (pin, high) in &state.inputs {
                    if *high {
                        write!(power, " - {vdd}*i(v{}{copy}){at}", pin.to_lowercase()).unwrap();
                    }
                }
                power
            };
            writeln!(out, "let leak_{}_s{k}_q{copy} = {}", cell.name, power("[end]")).unwrap();
            writeln!(out, "let vq_{}_s{k}_q{copy} = v({output}{copy})[end]", cell.name).unwrap();
            writeln!(out, "print leak_{0}_s{k}_q{copy} vq_{0}_s{k}_q{copy}", cell.name).unwrap();
            writeln!(out, "let early_{}_s{k}_q{copy} = {}", cell.name, power("[middle]")).unwrap();
            writeln!(out, "print early_{}_s{k}_q{copy}", cell.name).unwrap();
        }
        writeln!(out, "destroy all").unwrap();
        writeln!(out, "remcirc").unwrap();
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
            let q = *measures.get(&format!("vq_{}_s{k}_q{copy}", cell.name)).ok_or_else(|| anyhow!("ngspice printed no {} level for {name}", cell.output()))?;
            if watts <= 0.0 {
                bail!("{}: leakage {watts:e} W in state {} is not positive", cell.name, state.label());
            }
            let early = format!("early_{}_s{k}_q{copy}", cell.name);
            let early = *measures.get(&early).ok_or_else(|| anyhow!("ngspice printed no {early}"))?;
            if ((watts - early) / watts).abs() > STATE_SETTLED_SHARE {
                bail!("{}: leakage in state {} moved from {early:e} to {watts:e} W over the second half of its settling", cell.name, state.label());
            }
            // the stored value must hold, but RESET_B low clears it
            let high = copy == 1 && !cleared;
            let rail = if high { vdd } else { 0.0 };
            if (q - rail).abs() > GLITCH_SHARE * vdd {
                let output = cell.output();
                bail!("{}: {output} stood at {q:.3} V in state {} started with {output}={copy}, not at {rail} V", cell.name, state.label());
            }
            sum += watts;
        }
        results.leakage.push((state, sum / 2.0));
        let points = format!("points_{}_s{k}", cell.name);
        let points = *measures.get(&points).ok_or_else(|| anyhow!("ngspice printed no {points}"))?;
        results.points += points as u64;
        results.transients += 1;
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

// A staged cell's cycles run in an order where each cycle starts with Q at
// the value that the one before left, so that its prep captures or clears
// what Q holds already and PAD does not swing its load. Q starts low.
fn quiet_order(cycles: &[Cycle]) -> Vec<usize> {
    let mut left: Vec<usize> = (0..cycles.len()).collect();
    let mut order = vec![];
    let mut high = false;
    let count = |left: &[usize], from: bool, to: bool| left.iter().filter(|k| cycles[**k].q_from == from && cycles[**k].q_to == to).count();
    while !left.is_empty() {
        let (rises, falls) = (count(&left, false, true), count(&left, true, false));
        let wanted: &[(bool, bool)] = match high {
            true => &[(true, false), (true, true), (false, false), (false, true)],
            false if rises > 0 && falls >= rises => &[(false, true), (false, false), (true, true), (true, false)],
            false => &[(false, false), (false, true), (true, true), (true, false)],
        };
        let position = wanted
            .iter()
            .find_map(|(from, to)| left.iter().position(|k| cycles[*k].q_from == *from && cycles[*k].q_to == *to))
            .unwrap_or(0);
        let next = left.remove(position);
        high = cycles[next].q_to;
        order.push(next);
    }
    order
}

// The deck of one transient of cycles, each (search, gap), with every
// cycle's start in the caller's order, and the stop time
struct Searching {
    deck: String,
    placed: Vec<(f64, Cycle)>,
    stop: f64,
}

fn search_deck(cell: &Cell, corner: &Corner, netlist: &Path, cycles: &[(usize, f64)], searches: &[Search]) -> Result<Searching> {
    let vdd = corner.vdd;
    let built: Vec<Cycle> = cycles.iter().map(|(index, gap)| cycle(&searches[*index], *gap, corner)).collect();
    let order: Vec<usize> = if cell.staged { quiet_order(&built) } else { (0..built.len()).collect() };
    let mut edges = vec![Edge { pin: "RESET_B", at: 0.5e-9, rising: true, slew: slew(0) }];
    let mut placed = vec![None; built.len()];
    let mut start = 1e-9;
    for k in order {
        let found = &built[k];
        edges.extend(found.edges.iter().map(|e| Edge { at: e.at + start, ..*e }));
        placed[k] = Some((start, found.clone()));
        start += found.length;
    }
    let placed: Vec<(f64, Cycle)> = placed.into_iter().map(|p| p.expect("every cycle is placed")).collect();
    let stop = start;

    let mut deck = String::new();
    deck.push_str(&char::deck_head(&format!("shoreflop char: {} searches at {}", cell.name, corner.label()), corner, netlist));
    for pin in cell.inputs() {
        writeln!(deck, "v{} {} 0 {}", pin.to_lowercase(), pin.to_lowercase(), pwl(&edges, pin, false, vdd)?).unwrap();
    }
    writeln!(deck, "x1 {} {}", cell.ports(), cell.name).unwrap();
    writeln!(deck, "cl {} 0 {:e}", cell.output().to_lowercase(), cell.loads()[0]).unwrap();
    deck.push_str(".end\n");
    Ok(Searching { deck, placed, stop })
}

// one transient of cycles, each (search, gap)
fn run_cycles(cell: &Cell, corner: &Corner, netlist: &Path, runs: &Path, tag: &str, cycles: &[(usize, f64)], searches: &[Search], results: &mut Results) -> Result<Vec<Outcome>> {
    let vdd = corner.vdd;
    let Searching { deck, placed, stop } = search_deck(cell, corner, netlist, cycles, searches)?;

    let name = format!("char_{}_{}_{tag}", corner.name, cell.name);
    let mut script = String::new();
    writeln!(script, "* shoreflop char session, {} searches, {}", cell.name, corner.label()).unwrap();
    script.push_str(".control\nset wr_singlescale\nset wr_vecnames\nsource search.cir\n");
    let out = cell.out();
    char::transient(&mut script, tag, stop, cell.max_step_ps() * 1e-12, &out);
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
        let before = waves.value_at(&out, at(found.settled))?;
        if (before - rail(found.q_from)).abs() > 0.02 * vdd {
            let (output, search) = (cell.output(), searches[*index].label());
            bail!("{tag}: {output} stood at {before:.3} V before the race of {search} at {:.1} ps, not at {} V", gap * 1e12, rail(found.q_from));
        }
        let end = waves.value_at(&out, at(found.end))?;
        let right = (end > vdd / 2.0) == found.q_to;
        let q = waves.column(&out)?;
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
            while let Some(t) = waves.crossing(&out, vdd / 2.0, found.q_to, from, at(found.end))? {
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

// a capture's or a pulse's push-out, or a removal's glitch share
fn figure(search: &Search, outcome: &Outcome, reference: Option<f64>) -> Option<f64> {
    match (search.check, outcome.delay, reference) {
        (Check::Removal, _, _) => outcome.right.then_some(outcome.glitch),
        (_, Some(delay), Some(reference)) if outcome.right => Some(delay - reference),
        _ => None,
    }
}

fn femtoseconds(gap: f64) -> i64 {
    (gap * 1e15).round() as i64
}

// A staged cell aims each probe where the push-out (a removal's glitch) meets
// its limit, interpolating the figure's logarithm between the bracket's ends,
// which the master's regeneration makes nearly straight. It bisects when an
// end has no such figure, when the passing end's figure is too small to
// trust, and when the last two probes did not halve the bracket.
pub fn aim(check: Check, (fail, pass): (f64, f64), at_fail: Option<f64>, at_pass: Option<f64>, halved: bool) -> f64 {
    let limit = if check == Check::Removal { GLITCH_SHARE } else { PUSH_OUT };
    match (at_fail, at_pass) {
        (Some(high), Some(low)) if halved && high > limit && low > limit / 20.0 && low <= limit => {
            let share = (high.ln() - limit.ln()) / (high.ln() - low.ln());
            fail + share.clamp(0.05, 0.95) * (pass - fail)
        }
        _ => (fail + pass) / 2.0,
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
    let mut figures: Vec<BTreeMap<i64, Option<f64>>> = vec![BTreeMap::new(); searches.len()];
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
        figures[*index].insert(femtoseconds(*gap), figure(search, outcome, references[*index].flatten()));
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

    // bisection, or for a staged cell an aimed probe, every open search in one transient
    let mut step = 0;
    let mut widths: Vec<Vec<f64>> = brackets.iter().map(|(fail, pass)| vec![pass - fail]).collect();
    while brackets.iter().any(|(fail, pass)| pass - fail > RESOLUTION) {
        step += 1;
        let mut plan = vec![];
        for (index, (fail, pass)) in brackets.iter().enumerate() {
            if pass - fail <= RESOLUTION {
                continue;
            }
            let gap = if cell.staged {
                let seen = &widths[index];
                let halved = seen.len() < 3 || pass - fail <= seen[seen.len() - 3] / 2.0;
                let at = |gap: &f64| figures[index].get(&femtoseconds(*gap)).copied().flatten();
                aim(searches[index].check, (*fail, *pass), at(fail), at(pass), halved)
            } else {
                (fail + pass) / 2.0
            };
            plan.push((index, gap));
        }
        let outcomes = run_cycles(cell, corner, netlist, runs, &format!("refine{step}"), &plan, &searches, results)?;
        for ((index, gap), outcome) in plan.iter().zip(&outcomes) {
            let ok = passes(&searches[*index], outcome, references[*index].flatten());
            figures[*index].insert(femtoseconds(*gap), figure(&searches[*index], outcome, references[*index].flatten()));
            let bracket = &mut brackets[*index];
            if ok {
                bracket.1 = *gap;
            } else {
                bracket.0 = *gap;
            }
            widths[*index].push(bracket.1 - bracket.0);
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

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("expected a failure"))
    }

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

    fn staged() -> Cell {
        char::cell("shodfr_bt").unwrap()
    }

    #[test]
    fn delay_schedule_carries_both_q_edges_and_the_clear_at_every_slew() {
        for cell in [char::cell("shdfr").unwrap(), staged()] {
            let found = char::schedule(&cell, &corner::TYP);
            for k in 0..SLEWS_NS.len() {
                for (kind, rising) in [(Kind::Clock, true), (Kind::Clock, false), (Kind::Clear, false)] {
                    let count = found.events.iter().filter(|e| e.arc.map(|a| a.kind == kind && a.output_rising == rising && a.slew == k).unwrap_or(false)).count();
                    assert_eq!(count, if kind == Kind::Clear { 2 } else { 1 }, "{}", cell.name);
                }
            }
        }
    }

    #[test]
    fn the_check_schedule_clocks_pad_up_and_down_at_the_middle_slew() {
        let both = check_schedule(&corner::SLOW, true);
        let arcs: Vec<Arc> = both.events.iter().filter_map(|e| e.arc).collect();
        assert_eq!(arcs.len(), 2);
        assert!(arcs.iter().all(|a| a.kind == Kind::Clock && a.slew == 1));
        assert!(arcs[0].output_rising && !arcs[1].output_rising);
        assert!(both.events.iter().filter(|e| e.pin == "CLK").all(|e| e.rising == e.arc.is_some()));
        for pin in ["D", "CLK", "RESET_B"] {
            let moves: Vec<bool> = both.events.iter().filter(|e| e.pin == pin).map(|e| e.rising).collect();
            assert!(moves.windows(2).all(|w| w[0] != w[1]) && moves[0], "{pin}");
        }
        let first = check_schedule(&corner::SLOW, false);
        assert_eq!(first.events.iter().filter(|e| e.arc.is_some()).count(), 1);
        assert!(first.stop < both.stop && first.stop > first.events[2].at + 1e-9);
    }

    // ORDER

    #[test]
    fn quiet_order_places_every_cycle_once_and_leaves_q_where_the_next_starts() {
        let all = searches();
        let built: Vec<Cycle> = all.iter().flat_map(|s| [CLEARANCE, 0.2e-9, 0.4e-9].map(|gap| cycle(s, gap, &corner::TYP))).collect();
        let order = quiet_order(&built);
        let mut sorted = order.clone();
        sorted.sort();
        assert_eq!(sorted, (0..built.len()).collect::<Vec<_>>());
        let mut high = false;
        let mut swings = 0;
        for k in &order {
            swings += usize::from(built[*k].q_from != high);
            high = built[*k].q_to;
        }
        // as many captures of 1 as of 0, so that every prep is quiet
        assert_eq!(swings, 0);
        assert!(built.iter().filter(|c| c.q_from != c.q_to).count() > built.len() / 2);
    }

    fn settled_states(cell: &Cell) -> BTreeMap<String, f64> {
        let mut measures = BTreeMap::new();
        for (k, state) in char::states(cell).iter().enumerate() {
            let cleared = state.inputs.iter().any(|(pin, high)| *pin == "RESET_B" && !high);
            measures.insert(format!("points_{}_s{k}", cell.name), 40.0);
            for copy in 0..2 {
                measures.insert(format!("leak_{}_s{k}_q{copy}", cell.name), 5e-9);
                measures.insert(format!("early_{}_s{k}_q{copy}", cell.name), 5.04e-9);
                measures.insert(format!("vq_{}_s{k}_q{copy}", cell.name), if copy == 1 && !cleared { 1.2 } else { 0.0 });
            }
        }
        measures
    }

    #[test]
    fn a_staged_state_must_hold_its_value_and_settle() {
        let cell = staged();
        let measures = settled_states(&cell);
        let mut results = Results::default();
        leakage(&cell, &corner::TYP, &measures, &mut results).unwrap();
        assert_eq!(results.leakage.len(), 8);
        assert_eq!((results.transients, results.points), (8, 320));

        let mut moving = measures.clone();
        moving.insert("early_shodfr_bt_s5_q1".into(), 5.06e-9);
        assert!(message(leakage(&cell, &corner::TYP, &moving, &mut Results::default())).contains("second half of its settling"));
        let mut lost = measures.clone();
        lost.insert("vq_shodfr_bt_s5_q1".into(), 0.0);
        assert!(message(leakage(&cell, &corner::TYP, &lost, &mut Results::default())).contains("PAD stood at 0.000 V"));
        for missing in ["early_shodfr_bt_s2_q0", "points_shodfr_bt_s7", "leak_shodfr_bt_s0_q1"] {
            let mut cut = measures.clone();
            cut.remove(missing);
            assert!(message(leakage(&cell, &corner::TYP, &cut, &mut Results::default())).contains(missing), "{missing}");
        }
    }

    // AIM

    #[test]
    fn an_aimed_probe_meets_the_limit_on_a_log_straight_push_out() {
        // push-out 40 ps at 100 ps and 1.25 ps at 200 ps: 5 ps lies at 160 ps
        let gap = aim(Check::Setup, (100e-12, 200e-12), Some(40e-12), Some(1.25e-12), true);
        assert!((gap - 160e-12).abs() < 1e-15, "{gap:e}");
        let glitch = aim(Check::Removal, (0.0, 100e-12), Some(0.4), Some(0.025), true);
        assert!((glitch - 50e-12).abs() < 1e-15, "{glitch:e}");
    }

    #[test]
    fn an_aimed_probe_bisects_without_figures_it_can_trust() {
        let middle = 150e-12;
        let bracket = (100e-12, 200e-12);
        assert_eq!(aim(Check::Setup, bracket, None, Some(1e-12), true), middle);
        assert_eq!(aim(Check::Setup, bracket, Some(40e-12), None, true), middle);
        // a passing push-out under a twentieth of the limit, or below zero
        assert_eq!(aim(Check::Setup, bracket, Some(40e-12), Some(0.2e-12), true), middle);
        assert_eq!(aim(Check::ClockHigh, bracket, Some(40e-12), Some(-3e-12), true), middle);
        // a failing end that missed by coming early
        assert_eq!(aim(Check::Hold, bracket, Some(-8e-12), Some(1e-12), true), middle);
        // two probes that did not halve the bracket
        assert_eq!(aim(Check::Setup, bracket, Some(40e-12), Some(1.25e-12), false), middle);
        // and never closer than a twentieth of the bracket to an end
        let near = aim(Check::Setup, bracket, Some(1e-9), Some(4.99e-12), true);
        assert!((near - 195e-12).abs() < 1e-15, "{near:e}");
    }

    // STATES

    #[test]
    fn the_stage_nodes_of_the_state_guess_are_the_circuit_nets() {
        let row = crate::library::CELLS.iter().find(|r| r.name == "shodfr_bt").unwrap();
        let nets = crate::circuit::build(row.name, &row.options).unwrap().nets();
        for (node, _, _) in STAGE_NODES {
            assert!(nets.contains(node), "{node}");
        }
        for (node, _) in STORED {
            assert!(nets.contains(node), "{node}");
        }
    }

    #[test]
    fn a_staged_cell_holds_each_state_from_a_deck_of_its_own() {
        let netlist = Path::new("/nonexistent/cell.spice");
        let cell = staged();
        let states = char::states(&cell);
        let decks = aux_decks(&cell, &corner::TYP, netlist);
        assert_eq!(decks.len(), states.len());
        for (k, (state, (name, text))) in states.iter().zip(&decks).enumerate() {
            assert_eq!(name, &format!("shodfr_bt_aux_s{k}.cir"));
            assert!(text.contains(".option noopiter") && !text.contains(".nodeset"), "{name}");
            let level = |pin: &str| state.inputs.iter().any(|(p, high)| *p == pin && *high);
            assert!(text.contains(&format!("vclk1 clk1 0 dc {}", if level("CLK") { 1.2 } else { 0.0 })), "{name}");
            // the master is held with CLK high only, and RESET_B low holds both copies low
            assert_eq!(text.contains("v(x0.m1)="), level("CLK"), "{name}");
            let high = level("RESET_B");
            assert!(text.contains(&format!("v(pad1)={}", if high { 1.2 } else { 0.0 })), "{name}");
            assert!(text.contains(&format!("v(x1.s1)={}", if high { 0.0 } else { 1.2 })), "{name}");
            assert!(text.contains("v(x1.bd)=0 ") && text.contains("v(pad0)=0\n"), "{name}");
        }
        let bare_cell = char::cell("shdfr").unwrap();
        let bare = aux_decks(&bare_cell, &corner::TYP, netlist);
        assert_eq!(bare.len(), char::states(&bare_cell).len());
        for (_, text) in &bare {
            assert!(text.contains("\n.ic ") && text.contains("v(x0.s1)=") && !text.contains(".nodeset") && !text.contains("x0.bu") && !text.contains("x1.ai"));
        }

        let mut script = String::new();
        state_script(&mut script, &cell, 1.2);
        assert!(!script.contains("\nop\n") && !script.contains("alter"));
        assert_eq!(script.matches("\ntran ").count(), states.len());
        assert_eq!(script.matches("remcirc").count(), states.len());
        for k in 0..states.len() {
            let source = script.find(&format!("source shodfr_bt_aux_s{k}.cir")).unwrap();
            let print = script.find(&format!("print early_shodfr_bt_s{k}_q1")).unwrap();
            assert!(source < print);
        }
    }
}
