use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{anyhow, bail, Context, Result};

use crate::corner::{self, Corner};
use crate::datasheet;
use crate::flop;
use crate::library::{self, Drive, FlipFlop, Stage};
use crate::liberty;
use crate::spice;

// GRID AND THRESHOLDS
// As in the kit's Liberty: delay at 50 %, slew from 20 % to 80 %, derate 1,
// and a straight input ramp whose 20-80 % time is the index slew.

pub const SLEWS_NS: [f64; 3] = [0.05, 0.15, 0.4];
pub const LOAD_SHARES: [f64; 4] = [0.1, 0.25, 0.5, 1.0];
pub const LOWER: f64 = 0.2;
pub const MIDDLE: f64 = 0.5;
pub const UPPER: f64 = 0.8;

// Long steps between edges, tight charge control on them: at 100 ps and
// reltol 1e-4 with chgtol 1e-16 the six edges of one transient came within
// 0.2 ps of a 1 ps-step run, where the default tolerances missed by 1.7 ps.
pub const MAX_STEP_PS: f64 = 100.0;
// A staged cell takes 400 ps between edges, a tenth fewer time points in its
// searches; its own 1 ps comparison checks that step.
pub const STAGED_MAX_STEP_PS: f64 = 400.0;
// A 1 TOhm shunt from every node to ground draws about 1 pA a node at 1.2 V. Without
// it the merged netlist of shodfr_bt found no operating point at slow (1.08 V, 125 C),
// while the same netlist with its merged fingers written out one by one did.
pub const OPTIONS: &str = ".option reltol=1e-4 chgtol=1e-16 rshunt=1e12";
pub const REFERENCE_STEP_PS: f64 = 1.0;
pub const REFERENCE_TOLERANCE_PS: f64 = 0.5;

// three_state_disable: the output moves 10 % of the swing through this pull
pub const PULL_OHMS: f64 = 1000.0;
pub const DISABLE_SHARE: f64 = 0.1;
const PULL_LEAD: f64 = 0.5e-9; // before a disable edge, and ends before the enable edge

// settled before the next edge: within this share of the swing
const SETTLED_SHARE: f64 = 0.02;

// CORNERS

pub fn corner(name: &str) -> Result<Corner> {
    match name {
        "typ" => Ok(corner::TYP),
        "slow" => Ok(corner::SLOW),
        "fast" => Ok(corner::FAST),
        _ => bail!("unknown corner {name}: char knows typ, slow and fast"),
    }
}

// LIBRARIES
// The registered cells with a stage cost most of the characterisation, so
// they form a Liberty library of their own at each corner, which char can
// write in a process of its own beside the rest.

pub const LIBRARY: &str = "shoreflop";
pub const PAD_LIBRARY: &str = "shoreflop_pad";

pub fn family(cell: &Cell) -> Result<&'static str> {
    let row = library::CELLS.iter().find(|row| row.name == cell.name).ok_or_else(|| anyhow!("{} has no row in the cell table", cell.name))?;
    Ok(if row.options.flip_flop.is_some() && row.options.drive.is_some() { PAD_LIBRARY } else { LIBRARY })
}

pub fn family_name(family: &str, corner: &Corner) -> String {
    let volts = format!("{:.2}", corner.vdd).replace('.', "p");
    let temp = if corner.temp < 0.0 { format!("m{}", -corner.temp) } else { format!("{}", corner.temp) };
    format!("{family}_{}_{volts}V_{temp}C", corner.name)
}

// time between edges, long enough for the slow rise through P1 and Pb
fn gap(corner: &Corner) -> f64 {
    match corner.name {
        "slow" => 10e-9,
        _ => 6e-9,
    }
}

// CELLS

pub const CELLS: [&str; 4] = ["shbinv_nx1", "shbtri_nx1", "shdfr", "shodfr_bt"];

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Form {
    Inverter,
    ThreeState,
    FlipFlop,
}

#[derive(Clone, Copy, Debug)]
pub struct Cell {
    pub name: &'static str,
    pub form: Form,
    pub staged: bool,    // a flip-flop whose slave drives a stage into PAD
    pub rated_load: f64, // F, max_capacitance
    ceilings: [u64; 3],  // time points at typ, slow and fast
}

impl Cell {
    pub fn loads(&self) -> Vec<f64> {
        LOAD_SHARES.iter().map(|share| share * self.rated_load).collect()
    }

    pub fn inputs(&self) -> Vec<&'static str> {
        match self.form {
            Form::Inverter => vec!["A"],
            Form::ThreeState => vec!["A", "TE_B"],
            Form::FlipFlop => vec!["D", "CLK", "RESET_B"],
        }
    }

    pub fn output(&self) -> &'static str {
        match self.form {
            Form::FlipFlop if self.staged => "PAD",
            Form::FlipFlop => "Q",
            _ => "Y",
        }
    }

    // the output's wave column
    pub fn out(&self) -> String {
        format!("v({})", self.output().to_lowercase())
    }

    pub fn ports(&self) -> String {
        match self.form {
            Form::Inverter => "a y vdd vss".into(),
            Form::ThreeState => "a te_b y vdd vss".into(),
            Form::FlipFlop => format!("d clk reset_b {} vdd vss", self.output().to_lowercase()),
        }
    }

    pub fn max_step_ps(&self) -> f64 {
        if self.staged {
            STAGED_MAX_STEP_PS
        } else {
            MAX_STEP_PS
        }
    }

    pub fn ceiling(&self, corner: &str) -> u64 {
        match corner {
            "slow" => self.ceilings[1],
            "fast" => self.ceilings[2],
            _ => self.ceilings[0],
        }
    }
}

pub fn cell(name: &str) -> Result<Cell> {
    let row = library::CELLS
        .iter()
        .find(|row| row.name == name)
        .ok_or_else(|| anyhow!("{name} has no row in the cell table"))?;
    let options = row.options;
    let (form, staged) = match (options.flip_flop, options.stage, options.tristate, options.drive) {
        (None, Stage::Inv, false, _) => (Form::Inverter, false),
        (None, Stage::Inv, true, _) => (Form::ThreeState, false),
        (Some(FlipFlop::Dfr), Stage::None, false, _) => (Form::FlipFlop, false),
        (Some(FlipFlop::Dfr), Stage::Inv, false, Some(Drive::Nx2)) => (Form::FlipFlop, true),
        _ => bail!("char has no benches for {name} yet"),
    };
    let rated_load = match form {
        Form::FlipFlop if !staged => flop::MAX_LOAD,
        _ => options.drive.ok_or_else(|| anyhow!("{name} has no drive"))?.rated_load_pf() * 1e-12,
    };
    let ceilings = match form {
        Form::Inverter => [12_000; 3],
        Form::ThreeState => [40_000; 3],
        Form::FlipFlop if staged => flop::STAGED_CEILINGS,
        Form::FlipFlop => flop::CEILINGS,
    };
    Ok(Cell { name: row.name, form, staged, rated_load, ceilings })
}

// SCHEDULE
// Every edge of one transient, each starting from settled levels.

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Combinational,
    Enable,
    Disable,
    Clock, // CLK to Q, rising_edge
    Clear, // RESET_B to Q
}

#[derive(Clone, Copy, Debug)]
pub struct Arc {
    pub kind: Kind,
    pub output_rising: bool, // for Disable: rising means 0 to Z (pulled up)
    pub slew: usize,
}

#[derive(Clone, Debug)]
pub struct Event {
    pub pin: &'static str,
    pub at: f64, // 50 % point
    pub rising: bool,
    pub slew: f64, // 20-80 %
    pub arc: Option<Arc>,
}

impl Event {
    pub fn ramp(&self) -> f64 {
        ramp(self.slew)
    }

    pub fn start(&self) -> f64 {
        self.at - self.ramp() / 2.0
    }
}

pub fn ramp(slew: f64) -> f64 {
    slew / (UPPER - LOWER)
}

#[derive(Clone, Debug)]
pub struct Pull {
    pub from: f64,
    pub to: f64,
    pub high: bool,
}

#[derive(Clone, Debug)]
pub struct Schedule {
    pub events: Vec<Event>,
    pub pulls: Vec<Pull>,
    pub stop: f64,
}

pub fn schedule(cell: &Cell, corner: &Corner) -> Schedule {
    if cell.form == Form::FlipFlop {
        return flop::schedule(corner);
    }
    let gap = gap(corner);
    let quick = SLEWS_NS[0] * 1e-9;
    let mut events = vec![];
    let mut pulls = vec![];
    let mut at = 1e-9;
    let push = |events: &mut Vec<Event>, at: &mut f64, pin, rising, slew, arc| {
        events.push(Event { pin, at: *at, rising, slew, arc });
        *at += gap;
    };

    // A to Y, with TE_B low
    for (k, slew) in SLEWS_NS.iter().enumerate() {
        let slew = slew * 1e-9;
        let fall = Arc { kind: Kind::Combinational, output_rising: false, slew: k };
        let rise = Arc { kind: Kind::Combinational, output_rising: true, slew: k };
        push(&mut events, &mut at, "A", true, slew, Some(fall));
        push(&mut events, &mut at, "A", false, slew, Some(rise));
    }

    // TE_B to Y: disable with a pull to the other rail, then enable from there
    if cell.form == Form::ThreeState {
        for (k, slew) in SLEWS_NS.iter().enumerate() {
            let slew = slew * 1e-9;
            for high in [true, false] {
                // Y is driven high while A is low
                let from = at - PULL_LEAD;
                let disable = Arc { kind: Kind::Disable, output_rising: !high, slew: k };
                push(&mut events, &mut at, "TE_B", true, slew, Some(disable));
                pulls.push(Pull { from, to: at - PULL_LEAD, high: !high });
                let enable = Arc { kind: Kind::Enable, output_rising: high, slew: k };
                push(&mut events, &mut at, "TE_B", false, slew, Some(enable));
                push(&mut events, &mut at, "A", high, quick, None);
            }
        }
    }
    Schedule { events, pulls, stop: at }
}

// levels of every input and of Y before each event
pub fn levels(cell: &Cell, schedule: &Schedule) -> Vec<BTreeMap<&'static str, bool>> {
    let mut state: BTreeMap<&'static str, bool> = cell.inputs().into_iter().map(|pin| (pin, false)).collect();
    let mut found = vec![];
    for event in &schedule.events {
        found.push(state.clone());
        state.insert(event.pin, event.rising);
    }
    found
}

// PWL of one input over the schedule
pub fn pwl(schedule: &Schedule, pin: &str, vdd: f64) -> String {
    let mut level = 0.0;
    let mut points = vec![(0.0, 0.0)];
    for event in schedule.events.iter().filter(|e| e.pin == pin) {
        let next = if event.rising { vdd } else { 0.0 };
        points.push((event.start(), level));
        points.push((event.start() + event.ramp(), next));
        level = next;
    }
    points_text(&points)
}

fn points_text(points: &[(f64, f64)]) -> String {
    let words: Vec<String> = points.iter().map(|(t, v)| format!("{t:.6e} {v:.6}")).collect();
    format!("pwl({})", words.join(" "))
}

// the pull switch's control edge; its rail moves two such edges before it turns on
const PULL_EDGE: f64 = 10e-12;

// ENERGY WINDOWS
// An edge's energy is VDD times the supply's charge over its window, less the
// standing current over the window's last STANDING_TAIL times its length.

pub const STANDING_TAIL: f64 = 0.5e-9;

// The window of the edge at `index` runs from its ramp's start to the next
// edge's, or to the start of a pull's span where that comes first: the first
// disable edge's pull starts PULL_LEAD before that edge, while the edge before
// it is still in its window. A disable edge needs its pull through its window
// and takes no energy, nor does an edge without an arc.
pub fn energy_window(schedule: &Schedule, index: usize) -> Option<(f64, f64)> {
    let event = schedule.events.get(index)?;
    if event.arc?.kind == Kind::Disable {
        return None;
    }
    let start = event.start();
    let mut end = schedule.events.get(index + 1).map(|next| next.start()).unwrap_or(schedule.stop);
    for pull in &schedule.pulls {
        let (from, _) = pull_span(pull);
        if from > start && from < end {
            end = from;
        }
    }
    Some((start, end))
}

// the span over which a pull's switch or rail moves or conducts
pub fn pull_span(pull: &Pull) -> (f64, f64) {
    (pull.from - 2.0 * PULL_EDGE, pull.to + PULL_EDGE)
}

// Every edge whose energy Liberty takes must have a window in which no pull
// runs, long enough to hold the standing-current tail.
pub fn check_windows(schedule: &Schedule) -> Result<()> {
    for (index, event) in schedule.events.iter().enumerate() {
        let Some(arc) = event.arc else { continue };
        if arc.kind == Kind::Disable {
            continue;
        }
        let (start, end) = energy_window(schedule, index).ok_or_else(|| anyhow!("edge {index} ({} at {:.3} ns) has no energy window", event.pin, event.at * 1e9))?;
        if end - start < 2.0 * STANDING_TAIL {
            bail!("edge {index} ({} at {:.3} ns): its energy window is {:.3} ns, shorter than twice the standing-current tail", event.pin, event.at * 1e9, (end - start) * 1e9);
        }
        for pull in &schedule.pulls {
            let (from, to) = pull_span(pull);
            if from < end && to > start {
                bail!(
                    "edge {index} ({} at {:.3} ns): a pull runs from {:.3} to {:.3} ns inside its energy window, {:.3} to {:.3} ns",
                    event.pin,
                    event.at * 1e9,
                    from * 1e9,
                    to * 1e9,
                    start * 1e9,
                    end * 1e9
                );
            }
        }
    }
    Ok(())
}

// the pull switch's control and the rail that it pulls to
fn pull_sources(schedule: &Schedule, vdd: f64) -> (String, String) {
    let edge = PULL_EDGE;
    let mut control = vec![(0.0, 0.0)];
    let mut target = vec![(0.0, 0.0)];
    for pull in &schedule.pulls {
        let level = if pull.high { vdd } else { 0.0 };
        target.push((pull.from - 2.0 * edge, target.last().unwrap().1));
        target.push((pull.from - edge, level));
        control.push((pull.from, 0.0));
        control.push((pull.from + edge, 1.0));
        control.push((pull.to, 1.0));
        control.push((pull.to + edge, 0.0));
    }
    (points_text(&control), points_text(&target))
}

// DECKS

// title, models, options, the netlist and the supplies
pub fn deck_head(title: &str, corner: &Corner, netlist: &Path) -> String {
    let mut deck = String::new();
    writeln!(deck, "* {title}").unwrap();
    deck.push_str(&corner.header());
    writeln!(deck, "{OPTIONS}").unwrap();
    writeln!(deck, ".include {}", netlist.display()).unwrap();
    writeln!(deck, "vvdd vdd 0 {}", corner.vdd).unwrap();
    writeln!(deck, "vvss vss 0 0").unwrap();
    deck
}

pub fn cell_deck(cell: &Cell, corner: &Corner, netlist: &Path, schedule: &Schedule) -> String {
    let vdd = corner.vdd;
    let mut deck = String::new();
    deck.push_str(&deck_head(&format!("shoreflop char: {} at {}", cell.name, corner.label()), corner, netlist));
    writeln!(deck, ".param cload={:e}", cell.rated_load).unwrap();
    for pin in cell.inputs() {
        writeln!(deck, "v{} {} 0 {}", pin.to_lowercase(), pin.to_lowercase(), pwl(schedule, pin, vdd)).unwrap();
    }
    writeln!(deck, "x1 {} {}", cell.ports(), cell.name).unwrap();
    writeln!(deck, "cl {} 0 {{cload}}", cell.output().to_lowercase()).unwrap();
    if cell.form == Form::ThreeState {
        let (control, target) = pull_sources(schedule, vdd);
        writeln!(deck, "vpullon pullon 0 {control}").unwrap();
        writeln!(deck, "vpull pull 0 {target}").unwrap();
        writeln!(deck, "spull y pull pullon 0 pullswitch").unwrap();
        writeln!(deck, ".model pullswitch sw vt=0.5 vh=0.1 ron={PULL_OHMS} roff=1e13").unwrap();
    }
    deck.push_str(".end\n");
    deck
}

// DC states, and Y forced in Z, for leakage and the three-state capacitance
pub fn aux_deck(cell: &Cell, corner: &Corner, netlist: &Path) -> String {
    let vdd = corner.vdd;
    let mut deck = String::new();
    deck.push_str(&deck_head(&format!("shoreflop char: {} at {}, states and Y in Z", cell.name, corner.label()), corner, netlist));
    for pin in cell.inputs() {
        writeln!(deck, "v{} {} 0 dc 0", pin.to_lowercase(), pin.to_lowercase()).unwrap();
    }
    writeln!(deck, "x1 {} {}", cell.ports(), cell.name).unwrap();
    writeln!(deck, "ryf y yf 1e15").unwrap();
    let swing = points_text(&y_swing(vdd));
    writeln!(deck, "vyf yf 0 dc 0 ac 1 {swing}").unwrap();
    deck.push_str(".end\n");
    deck
}

// Y forced up and down again in Z, for charge over swing
pub const Y_SWING_RISE: f64 = 1e-9;
pub const Y_SWING_FALL: f64 = 5e-9;
pub const Y_SWING_STOP: f64 = 9e-9;
const Y_SWING_RAMP: f64 = 0.25e-9;

fn y_swing(vdd: f64) -> Vec<(f64, f64)> {
    vec![
        (0.0, 0.0),
        (Y_SWING_RISE, 0.0),
        (Y_SWING_RISE + Y_SWING_RAMP, vdd),
        (Y_SWING_FALL, vdd),
        (Y_SWING_FALL + Y_SWING_RAMP, 0.0),
    ]
}

// every input state, and for a three-state cell Y forced to each rail in Z
#[derive(Clone, Debug, PartialEq)]
pub struct State {
    pub inputs: Vec<(&'static str, bool)>,
    pub forced: Option<bool>,
}

impl State {
    pub fn label(&self) -> String {
        let mut words: Vec<String> = self.inputs.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect();
        if let Some(high) = self.forced {
            words.push(format!("Y={}", u8::from(high)));
        }
        words.join(" ")
    }

    // Liberty's when
    pub fn when(&self) -> String {
        let terms: Vec<String> =
            self.inputs.iter().map(|(pin, high)| if *high { pin.to_string() } else { format!("!{pin}") }).collect();
        terms.join("&")
    }

    pub fn disabled(&self) -> bool {
        self.inputs.iter().any(|(pin, high)| *pin == "TE_B" && *high)
    }
}

pub fn states(cell: &Cell) -> Vec<State> {
    let inputs = cell.inputs();
    let mut found = vec![];
    for code in 0..(1u32 << inputs.len()) {
        let levels: Vec<(&'static str, bool)> =
            inputs.iter().enumerate().map(|(k, pin)| (*pin, code >> (inputs.len() - 1 - k) & 1 == 1)).collect();
        let state = State { inputs: levels, forced: None };
        if state.disabled() {
            for high in [false, true] {
                found.push(State { forced: Some(high), ..state.clone() });
            }
        } else {
            found.push(state);
        }
    }
    found
}

// Y's capacitance in Z by small-signal AC at these shares of the swing, for
// a second figure beside charge over swing
pub const AC_POINTS: usize = 7;

// SESSION
// One ngspice process for the corner: every cell's transients, states and
// checks from one control script.

#[derive(Debug)]
pub struct Plan {
    pub corner: Corner,
    pub cells: Vec<Cell>,
    pub netlists: BTreeMap<&'static str, PathBuf>,
    pub reference: bool, // the 1 ps comparison, at typ
}

fn tag(cell: &Cell, load: usize) -> String {
    format!("{}_l{load}", cell.name)
}

pub fn control_script(plan: &Plan) -> String {
    let corner = &plan.corner;
    let vdd = corner.vdd;
    let step = MAX_STEP_PS * 1e-12;
    let mut out = String::new();
    writeln!(out, "* shoreflop char session, {}", corner.label()).unwrap();
    out.push_str(".control\nset wr_singlescale\nset wr_vecnames\n");
    for cell in &plan.cells {
        let schedule = schedule(cell, corner);
        let own = cell.max_step_ps() * 1e-12;
        writeln!(out, "source {}.cir", cell.name).unwrap();
        for (k, load) in cell.loads().iter().enumerate() {
            let tag = tag(cell, k);
            writeln!(out, "alterparam cload={load:e}").unwrap();
            writeln!(out, "reset").unwrap();
            let inputs: Vec<String> = cell.inputs().iter().map(|pin| format!("i(v{})", pin.to_lowercase())).collect();
            let inputs_v: Vec<String> = cell.inputs().iter().map(|pin| format!("v({})", pin.to_lowercase())).collect();
            let vectors = format!("{} {} i(vvdd) {}", inputs_v.join(" "), cell.out(), inputs.join(" "));
            transient(&mut out, &tag, schedule.stop, own, &vectors);
        }
        writeln!(out, "remcirc").unwrap();

        // the merged netlist against the extracted one, and at typ against 1 ps
        if cell.staged {
            let check = flop::check_schedule(corner, true);
            let vectors = format!("v(clk) {} i(vvdd)", cell.out());
            writeln!(out, "source {}_check.cir", cell.name).unwrap();
            transient(&mut out, &format!("{}_check_merged", cell.name), check.stop, own, &vectors);
            if plan.reference {
                let fine = flop::check_schedule(corner, false);
                transient(&mut out, &format!("{}_check_fine", cell.name), fine.stop, REFERENCE_STEP_PS * 1e-12, &vectors);
            }
            writeln!(out, "remcirc").unwrap();
            writeln!(out, "source {}_check_extracted.cir", cell.name).unwrap();
            transient(&mut out, &format!("{}_check_extracted", cell.name), check.stop, own, &vectors);
            writeln!(out, "remcirc").unwrap();
        }

        // states
        if cell.form == Form::FlipFlop {
            flop::state_script(&mut out, cell, vdd);
            continue;
        }
        writeln!(out, "source {}_aux.cir", cell.name).unwrap();
        for (k, state) in states(cell).iter().enumerate() {
            for (pin, high) in &state.inputs {
                writeln!(out, "alter v{} dc = {}", pin.to_lowercase(), if *high { vdd } else { 0.0 }).unwrap();
            }
            match state.forced {
                Some(high) => {
                    writeln!(out, "alter ryf = 1").unwrap();
                    writeln!(out, "alter vyf dc = {}", if high { vdd } else { 0.0 }).unwrap();
                }
                None => writeln!(out, "alter ryf = 1e15").unwrap(),
            }
            writeln!(out, "op").unwrap();
            let mut power = format!("-{vdd}*i(vvdd)");
            for (pin, high) in &state.inputs {
                if *high {
                    write!(power, " - {vdd}*i(v{})", pin.to_lowercase()).unwrap();
                }
            }
            if state.forced == Some(true) {
                write!(power, " - {vdd}*i(vyf)").unwrap();
            }
            writeln!(out, "let leak_{}_s{k} = {power}", cell.name).unwrap();
            writeln!(out, "let vy_{}_s{k} = v(y)", cell.name).unwrap();
            writeln!(out, "print leak_{0}_s{k} vy_{0}_s{k}", cell.name).unwrap();
            writeln!(out, "destroy all").unwrap();
        }

        // Y in Z, by charge and by AC
        if cell.form == Form::ThreeState {
            writeln!(out, "alter va dc = 0").unwrap();
            writeln!(out, "alter vte_b dc = {vdd}").unwrap();
            writeln!(out, "alter ryf = 1").unwrap();
            writeln!(out, "alter vyf dc = 0").unwrap();
            transient(&mut out, &format!("{}_z", cell.name), Y_SWING_STOP, 20e-12, "v(y) i(vyf)");
            for k in 0..AC_POINTS {
                let volts = vdd * k as f64 / (AC_POINTS - 1) as f64;
                writeln!(out, "alter vyf dc = {volts}").unwrap();
                writeln!(out, "ac lin 1 1meg 1meg").unwrap();
                writeln!(out, "let cz_{}_{k} = abs(imag(i(vyf)))/(2*pi*1e6)", cell.name).unwrap();
                writeln!(out, "print cz_{}_{k}", cell.name).unwrap();
                writeln!(out, "destroy all").unwrap();
            }
        }
        writeln!(out, "remcirc").unwrap();
    }

    // one edge at our step and at 1 ps
    if plan.reference && plan.cells.iter().any(|cell| cell.form != Form::FlipFlop) {
        for (label, max) in [("ours", step), ("fine", REFERENCE_STEP_PS * 1e-12)] {
            writeln!(out, "source reference.cir").unwrap();
            transient(&mut out, &format!("reference_{label}"), REFERENCE_STOP, max, "v(a) v(y)");
            writeln!(out, "remcirc").unwrap();
        }
    }
    out.push_str("quit\n.endc\n.end\n");
    out
}

// one transient of a control script, counted and written out
pub fn transient(out: &mut String, tag: &str, stop: f64, max_step: f64, vectors: &str) {
    writeln!(out, "tran 1p {stop:e} 0 {max_step:e}").unwrap();
    writeln!(out, "let points = length(time)").unwrap();
    writeln!(out, "echo \"points {tag} $&points\"").unwrap();
    writeln!(out, "wrdata {tag}.txt {vectors}").unwrap();
    writeln!(out, "destroy all").unwrap();
}

// the single edge of the 1 ps comparison: A rises at 0.15 ns into the rated load
pub const REFERENCE_AT: f64 = 1e-9;
pub const REFERENCE_STOP: f64 = 4e-9;

pub fn reference_deck(cell: &Cell, corner: &Corner, netlist: &Path) -> String {
    let schedule = Schedule {
        events: vec![Event { pin: "A", at: REFERENCE_AT, rising: true, slew: SLEWS_NS[1] * 1e-9, arc: None }],
        pulls: vec![],
        stop: REFERENCE_STOP,
    };
    cell_deck(cell, corner, netlist, &schedule)
}

// WAVES
// wrdata with one time column and a header of vector names

#[derive(Debug)]
pub struct Waves {
    pub names: Vec<String>,
    pub time: Vec<f64>,
    pub columns: Vec<Vec<f64>>,
}

impl Waves {
    pub fn parse(text: &str, label: &str) -> Result<Waves> {
        let mut lines = text.lines();
        let header = lines.next().ok_or_else(|| anyhow!("{label}: the wave file is empty"))?;
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        if names.first().map(String::as_str) != Some("time") || names.len() < 2 {
            bail!("{label}: the wave file has no time column");
        }
        let mut time = vec![];
        let mut columns = vec![vec![]; names.len() - 1];
        for (index, line) in lines.enumerate() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() != names.len() {
                bail!("{label}: line {} has {} columns, not {}", index + 2, words.len(), names.len());
            }
            let mut values = vec![];
            for word in words {
                match word.parse::<f64>() {
                    Ok(value) if value.is_finite() => values.push(value),
                    _ => bail!("{label}: line {} holds `{word}`", index + 2),
                }
            }
            if let Some(last) = time.last() {
                if values[0] < *last {
                    bail!("{label}: time runs backwards at line {}", index + 2);
                }
            }
            time.push(values[0]);
            for (column, value) in columns.iter_mut().zip(&values[1..]) {
                column.push(value.clone());
            }
        }
        if time.len() < 2 {
            bail!("{label}: the wave file has no data");
        }
        Ok(Waves { names, time, columns })
    }

    pub fn column(&self, name: &str) -> Result<&[f64]> {
        let index = self
            .names
            .iter()
            .position(|n| n.eq_ignore_ascii_case(name))
            .ok_or_else(|| anyhow!("the wave file has no {name}"))?;
        Ok(&self.columns[index - 1])
    }

    pub fn value_at(&self, name: &str, at: f64) -> Result<f64> {
        let column = self.column(name)?;
        Ok(interpolate(&self.time, column, at))
    }

    // first crossing of a level in one direction, within [from, to]
    pub fn crossing(&self, name: &str, level: f64, rising: bool, from: f64, to: f64) -> Result<Option<f64>> {
        let column = self.column(name)?;
        Ok(crossing(&self.time, column, level, rising, from, to))
    }

    // integral of a column over [from, to], trapezoids
    pub fn integral(&self, name: &str, from: f64, to: f64) -> Result<f64> {
        Ok(integral(&self.time, self.column(name)?, from, to))
    }
}

pub fn interpolate(time: &[f64], values: &[f64], at: f64) -> f64 {
    match time.iter().position(|t| *t >= at) {
        None => *values.last().unwrap(),
        Some(0) => values[0],
        Some(k) => {
            let (t0, t1) = (time[k - 1], time[k]);
            if t1 == t0 {
                values[k]
            } else {
                values[k - 1] + (values[k] - values[k - 1]) * (at - t0) / (t1 - t0)
            }
        }
    }
}

pub fn crossing(time: &[f64], values: &[f64], level: f64, rising: bool, from: f64, to: f64) -> Option<f64> {
    for k in 1..time.len() {
        if time[k] < from || time[k - 1] > to {
            continue;
        }
        let (a, b) = (values[k - 1] - level, values[k] - level);
        let crossed = if rising { a < 0.0 && b >= 0.0 } else { a > 0.0 && b <= 0.0 };
        if crossed {
            let at = time[k - 1] + (time[k] - time[k - 1]) * a / (a - b);
            if at >= from && at <= to {
                return Some(at);
            }
        }
    }
    None
}

pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> f64 {
    let mut sum = 0.0;
    for k in 1..time.len() {
        let (t0, t1) = (time[k - 1].max(from), time[k].min(to));
        if t1 <= t0 {
            continue;
        }
        let v0 = interpolate(time, values, t0);
        let v1 = interpolate(time, values, t1);
        sum += (v0 + v1) / 2.0 * (t1 - t0);
    }
    sum
}

// MEASURES

#[derive(Clone, Debug, Default)]
pub struct Edge {
    pub delay: f64,
    pub slew: f64,
    pub energy: Option<f64>, // none for a disable edge
}

pub type Key = (Kind, bool, usize, usize); // kind, output rising, slew, load

#[derive(Clone, Debug, Default)]
pub struct Results {
    pub edges: BTreeMap<String, Edge>,
    pub points: u64,
    pub transients: u64,
    pub capacitance: BTreeMap<(String, bool), f64>, // pin, rising
    pub leakage: Vec<(State, f64)>,
    pub z_capacitance: Option<(f64, f64)>, // rise, fall
    pub z_capacitance_ac: Option<f64>,
    pub static_y: Vec<(State, f64)>,
    pub constraints: BTreeMap<String, f64>, // flip-flop table entries, by flop::entry_name
    pub seconds: f64,                       // wall time, from the wave files' times
    pub merged: Option<(usize, usize)>,     // MOS instances before and after merging fingers
    pub merge_check: Vec<(f64, f64)>,       // CLK to PAD rise and fall: merged, extracted
    pub step_check: Option<(f64, f64, u64)>, // CLK to PAD rise: our step, 1 ps, its points
}

pub fn key_name(key: &Key) -> String {
    let kind = match key.0 {
        Kind::Combinational => "A",
        Kind::Enable => "TE_B_enable",
        Kind::Disable => "TE_B_disable",
        Kind::Clock => "CLK",
        Kind::Clear => "RESET_B_clear",
    };
    format!("{kind}/{}/s{}/l{}", if key.1 { "rise" } else { "fall" }, key.2, key.3)
}

pub fn edge<'a>(results: &'a Results, key: &Key) -> Result<&'a Edge> {
    results.edges.get(&key_name(key)).ok_or_else(|| anyhow!("no figure for {}", key_name(key)))
}

pub fn energy(results: &Results, key: &Key) -> Result<f64> {
    edge(results, key)?.energy.ok_or_else(|| anyhow!("{} has no energy: no window of it is free of the pull", key_name(key)))
}

// Each edge of one transient: delay, slew and supply energy, after checking
// that the levels had settled before it.
pub fn measure(cell: &Cell, corner: &Corner, schedule: &Schedule, waves: &Waves, load: usize, results: &mut Results) -> Result<()> {
    let vdd = corner.vdd;
    let levels = levels(cell, schedule);
    let out = cell.out();
    let output = cell.output();
    reached(waves, schedule.stop)?;
    check_windows(schedule)?;
    for (index, event) in schedule.events.iter().enumerate() {
        let start = event.start();
        let end = schedule.events.get(index + 1).map(|next| next.start()).unwrap_or(schedule.stop);
        let before = &levels[index];
        let driving = !before.get("TE_B").copied().unwrap_or(false);
        // a disable edge's pull starts before it, so its level is read before the pull
        let settled_at = match event.arc {
            Some(Arc { kind: Kind::Disable, .. }) => event.at - PULL_LEAD - 0.1e-9,
            _ => start,
        };
        let y_settled = waves.value_at(&out, settled_at)?;
        let y_before = waves.value_at(&out, start)?;

        // settled: a driven output at !A, an output about to be enabled at the
        // other rail, Q at the rail that its arc leaves
        let expected = match event.arc {
            Some(Arc { kind: Kind::Enable | Kind::Clock | Kind::Clear, output_rising, .. }) => Some(!output_rising),
            _ if cell.form == Form::FlipFlop => None,
            _ if driving => Some(!before["A"]),
            _ => None,
        };
        if let Some(high) = expected {
            let rail = if high { vdd } else { 0.0 };
            if (y_settled - rail).abs() > SETTLED_SHARE * vdd {
                bail!("{output} stood at {y_settled:.4} V, not settled at {rail} V, before edge {index} ({} at {:.3} ns)", event.pin, event.at * 1e9);
            }
        }

        let Some(arc) = event.arc else { continue };
        let key: Key = (arc.kind, arc.output_rising, arc.slew, load);
        let found = match arc.kind {
            Kind::Combinational | Kind::Enable | Kind::Clock | Kind::Clear => {
                let rising = arc.output_rising;
                let at = |share: f64| -> Result<f64> {
                    let level = vdd * share;
                    waves
                        .crossing(&out, level, rising, start, end)?
                        .ok_or_else(|| anyhow!("{output} never crossed {level:.3} V after edge {index} ({} at {:.3} ns)", event.pin, event.at * 1e9))
                };
                let middle = at(MIDDLE)?;
                let (first, last) = if rising { (at(LOWER)?, at(UPPER)?) } else { (at(UPPER)?, at(LOWER)?) };
                Edge { delay: middle - event.at, slew: last - first, energy: None }
            }
            Kind::Disable => {
                // The pull makes the driven level droop (by a fifth at slow), so the
                // delay is to a 10 % move from that level, and the slew spans 20 % to
                // 80 % of the way from it to the pulled rail.
                let rising = arc.output_rising;
                let target = if rising { vdd } else { 0.0 };
                let share = |part: f64| y_before + (target - y_before) * part;
                let level = if rising { y_before + DISABLE_SHARE * vdd } else { y_before - DISABLE_SHARE * vdd };
                let never = || anyhow!("Y never left its driven level after disable edge {index} at {:.3} ns", event.at * 1e9);
                let moved = waves.crossing("v(y)", level, rising, start, end)?.ok_or_else(never)?;
                let first = waves.crossing("v(y)", share(LOWER), rising, start, end)?.ok_or_else(never)?;
                let last = waves.crossing("v(y)", share(UPPER), rising, start, end)?.ok_or_else(never)?;
                Edge { delay: moved - event.at, slew: last - first, energy: None }
            }
        };
        if found.delay <= 0.0 || found.slew <= 0.0 {
            bail!("edge {index} ({}): delay {:e} s, slew {:e} s, not positive", key_name(&key), found.delay, found.slew);
        }

        // supply energy over the edge's window, less the standing current at its end
        let mut found = found;
        if let Some((from, to)) = energy_window(schedule, index) {
            let charge = -waves.integral("i(vvdd)", from, to)?;
            let tail = to - STANDING_TAIL;
            let standing = -waves.integral("i(vvdd)", tail, to)? / STANDING_TAIL;
            found.energy = Some(vdd * (charge - standing * (to - from)));
        }
        // a clear runs with CLK low and high, and the slower one counts
        let slower = results.edges.get(&key_name(&key)).map(|other| other.delay > found.delay).unwrap_or(false);
        if !slower {
            results.edges.insert(key_name(&key), found);
        }
    }

    // input pin charge at the lightest load and quickest slew: the slew-0 arcs'
    // edges, and every quick edge of a flip-flop
    if load == 0 {
        let quick = |e: &&Event| match cell.form {
            Form::FlipFlop => (e.slew - SLEWS_NS[0] * 1e-9).abs() < 1e-15,
            _ => e.arc.map(|a| a.slew == 0).unwrap_or(false),
        };
        for event in schedule.events.iter().filter(quick) {
            let index = schedule.events.iter().position(|e| std::ptr::eq(e, event)).unwrap();
            let end = schedule.events.get(index + 1).map(|next| next.start()).unwrap_or(schedule.stop);
            let charge = -waves.integral(&format!("i(v{})", event.pin.to_lowercase()), event.start(), end)?;
            let farads = charge.abs() / vdd;
            let entry = results.capacitance.entry((event.pin.to_string(), event.rising)).or_insert(0.0);
            *entry = entry.max(farads);
        }
    }
    Ok(())
}

// charge over swing of Y in Z, rise and fall
pub fn z_capacitance(waves: &Waves, vdd: f64) -> Result<(f64, f64)> {
    let mut found = vec![];
    for (from, to) in [(Y_SWING_RISE, Y_SWING_FALL), (Y_SWING_FALL, Y_SWING_STOP)] {
        let charge = -waves.integral("i(vyf)", from - 0.1e-9, to)?;
        let swing = waves.value_at("v(y)", to)? - waves.value_at("v(y)", from - 0.1e-9)?;
        if swing.abs() < 0.9 * vdd {
            bail!("Y in Z moved only {swing:.3} V when forced over the swing");
        }
        found.push(charge / swing);
    }
    if found.iter().any(|c| *c <= 0.0) {
        bail!("Y's capacitance in Z came out {:?}, not positive", found);
    }
    Ok((found[0], found[1]))
}

// the mean of C(V) over the swing, trapezoids over equal steps
pub fn ac_mean(values: &[f64]) -> Result<f64> {
    if values.len() < 2 {
        bail!("Y's AC capacitance needs two points or more, {} given", values.len());
    }
    if values.iter().any(|v| !v.is_finite() || *v <= 0.0) {
        bail!("Y's AC capacitance holds a value that is not positive: {values:?}");
    }
    let steps = (values.len() - 1) as f64;
    let inner: f64 = values[1..values.len() - 1].iter().sum();
    Ok((values[0] / 2.0 + inner + values[values.len() - 1] / 2.0) / steps)
}

// the two figures of Y in Z must agree
pub const Z_AGREEMENT: f64 = 0.1;

pub fn agree(charge: f64, ac: f64) -> Result<()> {
    if ((charge - ac) / ac).abs() > Z_AGREEMENT {
        bail!(
            "Y's capacitance in Z is {:.2} fF by charge over swing but {:.2} fF by AC, more than {:.0} % apart",
            charge * 1e15,
            ac * 1e15,
            Z_AGREEMENT * 100.0
        );
    }
    Ok(())
}

// Figures that signoff does not simulate again, each beside a second one.
// The disable edge at the rated load is the pull's RC decay once the stage is
// off, whose 20-80 % time is ln 4 R C. The enable edges move the same load
// through the same stage as A's edges, so their energy is alike.
pub const DISABLE_SLEW_TOLERANCE: f64 = 0.05;
pub const ENABLE_ENERGY_TOLERANCE: f64 = 0.25;

pub fn disable_slew_hand(load: f64, z_capacitance: f64) -> f64 {
    4f64.ln() * PULL_OHMS * (load + z_capacitance)
}

pub fn near(found: f64, expected: f64, tolerance: f64, what: &str) -> Result<()> {
    if !(found.is_finite() && expected > 0.0) || ((found - expected) / expected).abs() > tolerance {
        bail!("{what} is {found:.4e} against {expected:.4e}, more than {:.0} % apart", tolerance * 100.0);
    }
    Ok(())
}

fn second_figures(cell: &Cell, results: &Results) -> Result<()> {
    let load = LOAD_SHARES.len() - 1;
    let (rise, fall) = results.z_capacitance.ok_or_else(|| anyhow!("no capacitance of Y in Z"))?;
    let hand = disable_slew_hand(cell.rated_load, (rise + fall) / 2.0);
    for rising in [true, false] {
        let found = edge(results, &(Kind::Disable, rising, 1, load))?.slew;
        near(found, hand, DISABLE_SLEW_TOLERANCE, "the disable edge's transition at the rated load")?;
    }
    let pair = |kind| -> Result<f64> { Ok(energy(results, &(kind, true, 1, load))? + energy(results, &(kind, false, 1, load))?) };
    near(pair(Kind::Enable)?, pair(Kind::Combinational)?, ENABLE_ENERGY_TOLERANCE, "the enable edges' energy")
}

// SESSION RESULTS

// "points TAG N" lines
pub fn point_lines(log: &str) -> Result<BTreeMap<String, u64>> {
    let mut found = BTreeMap::new();
    for (index, line) in log.lines().enumerate() {
        let Some(rest) = line.trim().strip_prefix("points ") else { continue };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let count = match words.as_slice() {
            [_, count] => count.parse::<f64>().ok().filter(|c| c.is_finite() && *c >= 0.0 && c.fract() == 0.0),
            _ => None,
        };
        let Some(count) = count else {
            bail!("the time-point line is garbled (line {}: {})", index + 1, line.trim());
        };
        if found.insert(words[0].to_string(), count as u64).is_some() {
            bail!("the time points of {} are printed twice (line {})", words[0], index + 1);
        }
    }
    Ok(found)
}

// An aborted transient leaves well-formed rows that stop early
pub fn reached(waves: &Waves, stop: f64) -> Result<()> {
    let end = *waves.time.last().unwrap();
    if (end - stop).abs() > 1e-12 + 1e-6 * stop {
        bail!("the transient ended at {end:e} s, short of {stop:e} s");
    }
    Ok(())
}

pub fn read_waves(dir: &Path, tag: &str, counts: &BTreeMap<String, u64>) -> Result<Waves> {
    let path = dir.join(format!("{tag}.txt"));
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let waves = Waves::parse(&text, tag)?;
    let printed = *counts.get(tag).ok_or_else(|| anyhow!("ngspice printed no time-point count for {tag}"))?;
    if printed != waves.time.len() as u64 {
        bail!("{tag}: ngspice counted {printed} time points but wrote {}", waves.time.len());
    }
    Ok(waves)
}

pub fn gather(plan: &Plan, dir: &Path, log: &str) -> Result<BTreeMap<&'static str, Results>> {
    let counts = point_lines(log)?;
    let measures = spice::measures(log)?;
    let corner = &plan.corner;
    let mut all = BTreeMap::new();
    for cell in &plan.cells {
        let schedule = schedule(cell, corner);
        let mut results = Results::default();
        for k in 0..LOAD_SHARES.len() {
            let tag = tag(cell, k);
            let waves = read_waves(dir, &tag, &counts)?;
            results.points += waves.time.len() as u64;
            results.transients += 1;
            measure(cell, corner, &schedule, &waves, k, &mut results).with_context(|| format!("{tag} at {}", corner.name))?;
        }
        if cell.staged {
            staged_checks(plan, cell, dir, &counts, &mut results)?;
        }
        if cell.form == Form::FlipFlop {
            flop::leakage(cell, corner, &measures, &mut results)?;
            all.insert(cell.name, results);
            continue;
        }
        for (k, state) in states(cell).into_iter().enumerate() {
            let name = format!("leak_{}_s{k}", cell.name);
            let watts = *measures.get(&name).ok_or_else(|| anyhow!("ngspice printed no {name}"))?;
            let y = *measures.get(&format!("vy_{}_s{k}", cell.name)).ok_or_else(|| anyhow!("ngspice printed no Y level for {name}"))?;
            if watts <= 0.0 {
                bail!("{}: leakage {watts:e} W in state {} is not positive", cell.name, state.label());
            }
            results.leakage.push((state.clone(), watts));
            results.static_y.push((state, y));
        }
        if cell.form == Form::ThreeState {
            let tag = format!("{}_z", cell.name);
            let waves = read_waves(dir, &tag, &counts)?;
            results.points += waves.time.len() as u64;
            results.transients += 1;
            let (rise, fall) = z_capacitance(&waves, corner.vdd).with_context(|| format!("{tag} at {}", corner.name))?;
            let mut ac = vec![];
            for k in 0..AC_POINTS {
                let name = format!("cz_{}_{k}", cell.name);
                ac.push(*measures.get(&name).ok_or_else(|| anyhow!("ngspice printed no {name}"))?);
            }
            let ac = ac_mean(&ac)?;
            agree((rise + fall) / 2.0, ac).with_context(|| format!("{} at {}", cell.name, corner.name))?;
            results.z_capacitance = Some((rise, fall));
            results.z_capacitance_ac = Some(ac);
            second_figures(cell, &results).with_context(|| format!("{} at {}", cell.name, corner.name))?;
        }
        all.insert(cell.name, results);
    }
    Ok(all)
}

// CLK to PAD at the middle slew into the rated load, from one check transient
fn check_delays(cell: &Cell, corner: &Corner, dir: &Path, counts: &BTreeMap<String, u64>, label: &str, both: bool) -> Result<(Vec<f64>, u64)> {
    let tag = format!("{}_check_{label}", cell.name);
    let schedule = flop::check_schedule(corner, both);
    let waves = read_waves(dir, &tag, counts)?;
    let load = LOAD_SHARES.len() - 1;
    let mut found = Results::default();
    measure(cell, corner, &schedule, &waves, load, &mut found).with_context(|| format!("{tag} at {}", corner.name))?;
    let edges: &[bool] = if both { &[true, false] } else { &[true] };
    let mut delays = vec![];
    for rising in edges {
        delays.push(edge(&found, &(Kind::Clock, *rising, 1, load))?.delay);
    }
    Ok((delays, waves.time.len() as u64))
}

fn staged_checks(plan: &Plan, cell: &Cell, dir: &Path, counts: &BTreeMap<String, u64>, results: &mut Results) -> Result<()> {
    let corner = &plan.corner;
    let (merged, points) = check_delays(cell, corner, dir, counts, "merged", true)?;
    let (extracted, more) = check_delays(cell, corner, dir, counts, "extracted", true)?;
    results.points += points + more;
    results.transients += 2;
    for (merged, extracted) in merged.iter().zip(&extracted) {
        compare_merged(*merged, *extracted).with_context(|| format!("{} at {}", cell.name, corner.name))?;
        results.merge_check.push((*merged, *extracted));
    }
    if plan.reference {
        let (fine, fine_points) = check_delays(cell, corner, dir, counts, "fine", false)?;
        compare_reference(merged[0], fine[0]).with_context(|| format!("{} CLK to {} at a {} ps maximum step", cell.name, cell.output(), cell.max_step_ps()))?;
        results.step_check = Some((merged[0], fine[0], fine_points));
    }
    Ok(())
}

pub fn within_ceiling(cell: &Cell, corner: &str, points: u64) -> Result<()> {
    if points > cell.ceiling(corner) {
        bail!("{} at {corner}: {points} time points, past the ceiling of {}", cell.name, cell.ceiling(corner));
    }
    Ok(())
}

// the 1 ps comparison: (our delay, the fine one)
pub fn reference(dir: &Path, log: &str, vdd: f64) -> Result<(f64, f64, u64)> {
    let counts = point_lines(log)?;
    let mut delays = vec![];
    let mut fine_points = 0;
    for label in ["ours", "fine"] {
        let tag = format!("reference_{label}");
        let waves = read_waves(dir, &tag, &counts)?;
        fine_points = waves.time.len() as u64;
        let input = waves
            .crossing("v(a)", vdd * MIDDLE, true, 0.0, REFERENCE_STOP)?
            .ok_or_else(|| anyhow!("{tag}: A never crossed"))?;
        let output = waves
            .crossing("v(y)", vdd * MIDDLE, false, input, REFERENCE_STOP)?
            .ok_or_else(|| anyhow!("{tag}: Y never crossed"))?;
        if output <= input {
            bail!("{tag}: the delay is not positive");
        }
        delays.push(output - input);
    }
    Ok((delays[0], delays[1], fine_points))
}

pub fn compare_reference(ours: f64, fine: f64) -> Result<()> {
    if (ours - fine).abs() > REFERENCE_TOLERANCE_PS * 1e-12 {
        bail!(
            "the delay at the benches' maximum step is {:.2} ps against {:.2} ps at {REFERENCE_STEP_PS} ps, more than {REFERENCE_TOLERANCE_PS} ps apart",
            ours * 1e12,
            fine * 1e12
        );
    }
    Ok(())
}

// PARALLEL FINGERS
// The extraction writes every finger of a wide device as an instance of its
// own, and most of a staged cell's instances are the stage's fingers. Kit MOS
// instances on the same four nets with the same parameters are one device of
// m fingers, which the subcircuit passes to PSP as mult, so a staged cell
// simulates them merged, at a fraction of the cost of a time point. The
// extraction has no resistors inside a device's nets, so the merge is exact;
// each corner still runs two CLK to PAD edges on both netlists and fails when
// they disagree.

pub const MERGED_MODELS: [&str; 2] = ["sg13_lv_nmos", "sg13_lv_pmos"];
pub const MERGE_TOLERANCE_PS: f64 = 0.1;

#[derive(Debug)]
pub struct Merged {
    pub text: String,
    pub before: usize,
    pub after: usize,
}

pub fn merge_fingers(text: &str, label: &str) -> Result<Merged> {
    let mut lines: Vec<String> = vec![];
    let mut first: BTreeMap<String, (usize, usize)> = BTreeMap::new(); // nets and parameters: its first line, fingers
    let mut before = 0;
    for (index, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if line.starts_with('+') {
            bail!("{label}: line {} continues an instance, which the merge does not read", index + 1);
        }
        let mos = words.len() > 5 && words[0].starts_with(['X', 'x']) && MERGED_MODELS.contains(&words[5].to_lowercase().as_str());
        if !mos {
            lines.push(line.to_string());
            continue;
        }
        if words[6..].iter().any(|w| w.to_lowercase().starts_with("m=") || w.to_lowercase().starts_with("mult=")) {
            bail!("{label}: line {} already has a multiplier", index + 1);
        }
        before += 1;
        let key = words[1..].join(" ");
        match first.get_mut(&key) {
            Some((_, count)) => *count += 1,
            None => {
                first.insert(key, (lines.len(), 1));
                lines.push(line.to_string());
            }
        }
    }
    if before == 0 {
        bail!("{label} holds no instance of {}", MERGED_MODELS.join(" or "));
    }
    let after = first.len();
    for (line, count) in first.values() {
        if *count > 1 {
            lines[*line].push_str(&format!(" m={count}"));
        }
    }
    let mut merged = format!("* Generated by shoreflop char: {label} with its parallel MOS fingers merged, {before} instances into {after}\n");
    for line in lines {
        merged.push_str(&line);
        merged.push('\n');
    }
    Ok(Merged { text: merged, before, after })
}

// the staged cells' merged netlists, in the runs folder; the rest as extracted
type Netlists = BTreeMap<&'static str, PathBuf>;

fn merged_netlists(plan: &Plan, runs: &Path) -> Result<(Netlists, BTreeMap<&'static str, (usize, usize)>)> {
    let mut found = BTreeMap::new();
    let mut counts = BTreeMap::new();
    for cell in &plan.cells {
        let extracted = &plan.netlists[cell.name];
        if !cell.staged {
            found.insert(cell.name, extracted.clone());
            continue;
        }
        let text = std::fs::read_to_string(extracted).with_context(|| format!("cannot read {}", extracted.display()))?;
        let merged = merge_fingers(&text, &extracted.display().to_string())?;
        let dir = runs.join(format!("merged_{}", plan.corner.name));
        std::fs::create_dir_all(&dir).with_context(|| format!("cannot create {}", dir.display()))?;
        let path = dir.join(format!("{}.spice", cell.name));
        std::fs::write(&path, &merged.text).with_context(|| format!("cannot write {}", path.display()))?;
        found.insert(cell.name, path.canonicalize()?);
        counts.insert(cell.name, (merged.before, merged.after));
    }
    Ok((found, counts))
}

pub fn compare_merged(merged: f64, extracted: f64) -> Result<()> {
    if (merged - extracted).abs() > MERGE_TOLERANCE_PS * 1e-12 {
        bail!(
            "CLK to PAD is {:.3} ps on the merged netlist against {:.3} ps on the extracted one, more than {MERGE_TOLERANCE_PS} ps apart",
            merged * 1e12,
            extracted * 1e12
        );
    }
    Ok(())
}

// COMMAND

#[derive(Debug)]
pub struct Outcome {
    pub results: BTreeMap<&'static str, Results>,
    pub reference: Option<(f64, f64, u64)>,
    pub seconds: f64,
}

pub fn plan(corner_name: &str, cell_names: &[String], extracted: &Path) -> Result<Plan> {
    let corner = corner(corner_name)?;
    let mut cells = vec![];
    let mut netlists = BTreeMap::new();
    for name in cell_names {
        let cell = cell(name)?;
        let netlist = extracted.join(format!("{name}.spice"));
        if !netlist.is_file() {
            bail!("no extracted netlist for {name} at {} (run signoff extract first)", netlist.display());
        }
        let netlist = netlist.canonicalize()?;
        netlists.insert(cell.name, netlist);
        cells.push(cell);
    }
    if cells.is_empty() {
        bail!("no cells to characterise");
    }
    let reference = corner.name == "typ" && cells.iter().any(|cell| cell.form != Form::FlipFlop || cell.staged);
    Ok(Plan { reference, corner, cells, netlists })
}

pub fn run(plan: &Plan, runs: &Path) -> Result<Outcome> {
    let started = Instant::now();
    let clock = std::time::SystemTime::now();
    let corner = &plan.corner;
    let (simulated, merges) = merged_netlists(plan, runs)?;
    let mut files = vec![];
    for cell in &plan.cells {
        let netlist = &simulated[cell.name];
        files.push((format!("{}.cir", cell.name), cell_deck(cell, corner, netlist, &schedule(cell, corner))));
        if cell.form == Form::FlipFlop {
            files.extend(flop::aux_decks(cell, corner, netlist));
        } else {
            files.push((format!("{}_aux.cir", cell.name), aux_deck(cell, corner, netlist)));
        }
        if cell.staged {
            let check = flop::check_schedule(corner, true);
            files.push((format!("{}_check.cir", cell.name), cell_deck(cell, corner, netlist, &check)));
            files.push((format!("{}_check_extracted.cir", cell.name), cell_deck(cell, corner, &plan.netlists[cell.name], &check)));
        }
    }
    if let Some(cell) = plan.cells.iter().find(|cell| plan.reference && cell.form != Form::FlipFlop) {
        files.push(("reference.cir".into(), reference_deck(cell, corner, &simulated[cell.name])));
    }
    let name = format!("char_{}", corner.name);
    let session = spice::session(runs, &name, &control_script(plan), &files)?;
    let mut results = gather(plan, &session.dir, &session.log).with_context(|| format!("ngspice session {name} (log {})", session.path.display()))?;
    for (name, counts) in merges {
        results.get_mut(name).ok_or_else(|| anyhow!("no results for {name}"))?.merged = Some(counts);
    }
    let mut previous = clock;
    for cell in &plan.cells {
        let mut end = previous;
        for entry in std::fs::read_dir(&session.dir)? {
            let entry = entry?;
            let file = entry.file_name().to_string_lossy().into_owned();
            if file.starts_with(&format!("{}_", cell.name)) && file.ends_with(".txt") {
                end = end.max(entry.metadata()?.modified()?);
            }
        }
        if let Some(found) = results.get_mut(cell.name) {
            found.seconds = end.duration_since(previous).map(|d| d.as_secs_f64()).unwrap_or(0.0);
        }
        previous = end;
    }

    // the flip-flop's searches, in sessions of their own
    for cell in plan.cells.iter().filter(|cell| cell.form == Form::FlipFlop) {
        let started = Instant::now();
        let found = results.get_mut(cell.name).ok_or_else(|| anyhow!("no results for {}", cell.name))?;
        flop::search(cell, corner, &simulated[cell.name], runs, found).with_context(|| format!("{} searches at {}", cell.name, corner.name))?;
        found.seconds += started.elapsed().as_secs_f64();
    }
    for cell in &plan.cells {
        within_ceiling(cell, corner.name, results[cell.name].points)?;
    }
    let reference = if plan.reference && plan.cells.iter().any(|cell| cell.form != Form::FlipFlop) {
        let found = reference(&session.dir, &session.log, corner.vdd)?;
        compare_reference(found.0, found.1)?;
        Some(found)
    } else {
        None
    };
    Ok(Outcome { results, reference, seconds: started.elapsed().as_secs_f64() })
}

pub fn command(corner_name: &str, cell_names: &[String], extracted: &Path, lef_dir: &Path, out: &Path, sheet: bool) -> Result<()> {
    let plan = plan(corner_name, cell_names, extracted)?;
    if let Some(cell) = plan.cells.iter().find(|cell| sheet && cell.form == Form::FlipFlop) {
        bail!("char's datasheet benches drive A, so --datasheet refuses {} (shoreflop settle times a registered cell)", cell.name);
    }
    let mut areas = BTreeMap::new();
    for cell in &plan.cells {
        areas.insert(cell.name, liberty::area(&lef_dir.join(cell.name).join(format!("{}.lef", cell.name)))?);
    }
    // the sessions sit beside the output, so that two runs at one corner into
    // different folders (make lib and make datasheet) never share a folder
    let runs = out.join("sessions");
    let outcome = run(&plan, &runs)?;
    for cell in &plan.cells {
        let results = &outcome.results[cell.name];
        println!(
            "char {} {}: {} transients, {} time points (ceiling {}), {:.1} s",
            corner_name,
            cell.name,
            results.transients,
            results.points,
            cell.ceiling(corner_name),
            results.seconds
        );
    }
    for cell in &plan.cells {
        let results = &outcome.results[cell.name];
        if let Some((before, after)) = results.merged {
            let pairs: Vec<String> = results.merge_check.iter().map(|(m, e)| format!("{:.3}/{:.3}", m * 1e12, e * 1e12)).collect();
            println!(
                "char {corner_name} {}: {before} MOS instances merged into {after}; CLK to {} rise and fall, merged/extracted: {} ps",
                cell.name,
                cell.output(),
                pairs.join(", ")
            );
        }
        if let Some((ours, fine, points)) = results.step_check {
            println!(
                "char {corner_name} {}: CLK to {} at a {} ps maximum step {:.2} ps, at {REFERENCE_STEP_PS} ps {:.2} ps ({points} points)",
                cell.name,
                cell.output(),
                cell.max_step_ps(),
                ours * 1e12,
                fine * 1e12
            );
        }
    }
    if let Some((ours, fine, points)) = outcome.reference {
        println!(
            "char {corner_name}: one delay at a {MAX_STEP_PS} ps step {:.2} ps, at {REFERENCE_STEP_PS} ps {:.2} ps ({points} points)",
            ours * 1e12,
            fine * 1e12
        );
    }
    std::fs::create_dir_all(out).with_context(|| format!("cannot create {}", out.display()))?;
    let mut written = vec![];
    for name in [LIBRARY, PAD_LIBRARY] {
        let mut cells = vec![];
        for cell in &plan.cells {
            if family(cell)? == name {
                cells.push(*cell);
            }
        }
        if cells.is_empty() {
            continue;
        }
        let part = Plan { corner: plan.corner, cells, netlists: plan.netlists.clone(), reference: plan.reference };
        let text = liberty::write(&part, &outcome.results, &areas)?;
        let path = out.join(format!("{}.lib", family_name(name, &plan.corner)));
        std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
        written.push(path.display().to_string());
    }
    let mut sheets = BTreeMap::new();
    if sheet {
        for cell in &plan.cells {
            let found = datasheet::run(cell, &plan.corner, &plan.netlists[cell.name], &runs)?;
            check_hand_current(cell, &plan.corner, &outcome.results[cell.name], &found.clock)?;
            println!("char {corner_name} {}: datasheet benches, {} time points", cell.name, found.points);
            sheets.insert(cell.name, datasheet::to_json(&found));
        }
    }
    let figures = out.join(format!("char_{}.json", plan.corner.name));
    std::fs::write(&figures, summary(&plan, &outcome, &sheets))?;
    println!("char {corner_name}: wrote {} in {:.1} s", written.join(" and "), outcome.seconds);
    Ok(())
}

// The 100 MHz bench's average supply current against the energy of one
// rise and one fall at the same slew and load, plus leakage.
fn check_hand_current(cell: &Cell, corner: &Corner, results: &Results, clock: &datasheet::Clock) -> Result<()> {
    let load = LOAD_SHARES.len() - 1;
    let rise = energy(results, &(Kind::Combinational, true, 1, load))?;
    let fall = energy(results, &(Kind::Combinational, false, 1, load))?;
    let driven: Vec<f64> = results.leakage.iter().filter(|(state, _)| !state.disabled()).map(|(_, watts)| *watts).collect();
    let leakage = driven.iter().sum::<f64>() / driven.len() as f64;
    let switched = (rise + fall) / (corner.vdd * corner.vdd);
    let hand = datasheet::hand_current(switched, corner.vdd, datasheet::CLOCK_HZ, leakage);
    datasheet::against_hand(clock.average, hand).with_context(|| format!("{} at {}", cell.name, corner.name))?;
    println!(
        "char {} {}: supply current at 100 MHz {:.2} uA, C VDD f plus leakage {:.2} uA",
        corner.name,
        cell.name,
        clock.average * 1e6,
        hand * 1e6
    );
    Ok(())
}

// raw figures for the datasheet and the budget note
fn summary(plan: &Plan, outcome: &Outcome, sheets: &BTreeMap<&'static str, serde_json::Value>) -> String {
    let mut cells = serde_json::Map::new();
    for cell in &plan.cells {
        let results = &outcome.results[cell.name];
        let mut edges = serde_json::Map::new();
        for (name, edge) in &results.edges {
            edges.insert(name.clone(), serde_json::json!({"delay_s": edge.delay, "slew_s": edge.slew, "energy_j": edge.energy}));
        }
        let capacitance: BTreeMap<String, f64> =
            results.capacitance.iter().map(|((pin, rising), c)| (format!("{pin}/{}", if *rising { "rise" } else { "fall" }), *c)).collect();
        let leakage: BTreeMap<String, f64> = results.leakage.iter().map(|(state, watts)| (state.label(), *watts)).collect();
        cells.insert(
            cell.name.to_string(),
            serde_json::json!({
                "rated_load_f": cell.rated_load,
                "transients": results.transients,
                "points": results.points,
                "seconds": results.seconds,
                "ceiling": cell.ceiling(plan.corner.name),
                "constraints_s": results.constraints,
                "merged_instances": results.merged.map(|(before, after)| vec![before, after]),
                "merge_check_ps": results.merge_check.iter().map(|(m, e)| vec![m * 1e12, e * 1e12]).collect::<Vec<_>>(),
                "step_check_ps": results.step_check.map(|(ours, fine, _)| vec![ours * 1e12, fine * 1e12]),
                "edges": edges,
                "capacitance_f": capacitance,
                "leakage_w": leakage,
                "z_capacitance_f": results.z_capacitance.map(|(r, f)| vec![r, f]),
                "z_capacitance_ac_f": results.z_capacitance_ac,
                "datasheet": sheets.get(cell.name),
            }),
        );
    }
    let json = serde_json::json!({
        "generated_by": "shoreflop char",
        "corner": plan.corner.name,
        "vdd": plan.corner.vdd,
        "temp": plan.corner.temp,
        "seconds": outcome.seconds,
        "reference_ps": outcome.reference.map(|(a, b, _)| vec![a * 1e12, b * 1e12]),
        "cells": cells,
    });
    serde_json::to_string_pretty(&json).unwrap() + "\n"
}

#[cfg(test)]
mod tests {
    use super::*;

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("expected a failure"))
    }

    fn inverter() -> Cell {
        cell("shbinv_nx1").unwrap()
    }

    fn tristate() -> Cell {
        cell("shbtri_nx1").unwrap()
    }

    // A clean ramp of Y between two rails, as ngspice would write it
    fn waves(time: &[f64], y: &[f64]) -> Waves {
        let mut text = String::from(" time v(y)\n");
        for (t, v) in time.iter().zip(y) {
            text.push_str(&format!(" {t:e} {v:e}\n"));
        }
        Waves::parse(&text, "test").unwrap()
    }

    // CORNERS AND CELLS

    #[test]
    fn unknown_corner_fails() {
        assert!(message(corner("nokit")).contains("unknown corner nokit"));
        assert_eq!(corner("slow").unwrap().vdd, 1.08);
    }

    #[test]
    fn library_names_follow_the_kit() {
        assert_eq!(family_name(PAD_LIBRARY, &corner("fast").unwrap()), "shoreflop_pad_fast_1p32V_m40C");
        assert_eq!(family(&cell("shodfr_bt").unwrap()).unwrap(), PAD_LIBRARY);
        for name in ["shbinv_nx1", "shbtri_nx1", "shdfr"] {
            assert_eq!(family(&cell(name).unwrap()).unwrap(), LIBRARY, "{name}");
        }
        assert_eq!(family_name(LIBRARY, &corner("typ").unwrap()), "shoreflop_typ_1p20V_25C");
        assert_eq!(family_name(LIBRARY, &corner("slow").unwrap()), "shoreflop_slow_1p08V_125C");
        assert_eq!(family_name(LIBRARY, &corner("fast").unwrap()), "shoreflop_fast_1p32V_m40C");
    }

    #[test]
    fn cells_without_a_row_or_a_bench_fail() {
        assert!(message(cell("nocell")).contains("no row in the cell table"));
        assert!(message(cell("shodfr_bt_nx4")).contains("no benches"));
        assert!(message(cell("shodfrse_bt")).contains("no benches"));
        assert_eq!(cell("shdfr").unwrap().rated_load, 0.05e-12);
        assert_eq!(inverter().rated_load, 0.5e-12);
    }

    #[test]
    fn every_listed_cell_has_benches() {
        for name in CELLS {
            cell(name).unwrap();
        }
    }

    #[test]
    fn the_registered_cell_drives_pad_over_the_stage_index() {
        let staged = cell("shodfr_bt").unwrap();
        assert_eq!((staged.form, staged.staged), (Form::FlipFlop, true));
        assert_eq!(staged.output(), "PAD");
        assert_eq!(staged.out(), "v(pad)");
        assert_eq!(staged.ports(), "d clk reset_b pad vdd vss");
        assert_eq!(staged.rated_load, 1e-12);
        let loads: Vec<f64> = staged.loads().iter().map(|c| (c * 1e15).round()).collect();
        assert_eq!(loads, [100.0, 250.0, 500.0, 1000.0]);

        // the bare flip-flop keeps Q and its core-side index
        let bare = cell("shdfr").unwrap();
        assert_eq!((bare.output(), bare.staged), ("Q", false));
        assert_eq!(bare.ports(), "d clk reset_b q vdd vss");
        assert_eq!(bare.loads()[3], flop::MAX_LOAD);
    }

    #[test]
    fn each_flip_flop_has_its_own_ceilings() {
        let (staged, bare) = (cell("shodfr_bt").unwrap(), cell("shdfr").unwrap());
        for (k, corner) in ["typ", "slow", "fast"].iter().enumerate() {
            assert_eq!(staged.ceiling(corner), flop::STAGED_CEILINGS[k]);
            assert_eq!(bare.ceiling(corner), flop::CEILINGS[k]);
            within_ceiling(&staged, corner, staged.ceiling(corner)).unwrap();
            assert!(message(within_ceiling(&staged, corner, staged.ceiling(corner) + 1)).contains("past the ceiling"));
        }
    }

    #[test]
    fn missing_netlist_fails_before_anything_runs() {
        let empty = std::env::temp_dir().join("shoreflop_char_no_netlists");
        std::fs::create_dir_all(&empty).unwrap();
        let text = message(plan("typ", &["shbinv_nx1".into()], &empty));
        assert!(text.contains("no extracted netlist for shbinv_nx1"), "{text}");
        assert!(message(plan("nokit", &["shbinv_nx1".into()], &empty)).contains("unknown corner"));
    }

    // SCHEDULE

    #[test]
    fn one_transient_carries_every_slew_for_both_edges() {
        let found = schedule(&inverter(), &corner::TYP);
        let arcs: Vec<Arc> = found.events.iter().filter_map(|e| e.arc).collect();
        assert_eq!(arcs.len(), 2 * SLEWS_NS.len());
        for k in 0..SLEWS_NS.len() {
            assert!(arcs.iter().any(|a| a.slew == k && a.output_rising));
            assert!(arcs.iter().any(|a| a.slew == k && !a.output_rising));
        }
    }

    #[test]
    fn three_state_schedule_has_enable_and_disable_of_both_senses() {
        let found = schedule(&tristate(), &corner::TYP);
        for kind in [Kind::Enable, Kind::Disable] {
            for rising in [true, false] {
                let count = found.events.iter().filter(|e| e.arc.map(|a| a.kind == kind && a.output_rising == rising).unwrap_or(false)).count();
                assert_eq!(count, SLEWS_NS.len(), "{kind:?} rising {rising}");
            }
        }
        // every enable edge follows a pull to the rail it leaves
        for (index, event) in found.events.iter().enumerate() {
            if let Some(Arc { kind: Kind::Enable, output_rising, .. }) = event.arc {
                let pull = found.pulls.iter().find(|p| p.to < event.start() && p.to > found.events[index - 1].at).unwrap();
                assert_eq!(pull.high, !output_rising);
            }
        }
    }

    #[test]
    fn no_pull_runs_in_an_energy_window_of_any_schedule() {
        for name in CELLS {
            let cell = cell(name).unwrap();
            for corner in [corner::TYP, corner::SLOW, corner::FAST] {
                check_windows(&schedule(&cell, &corner)).unwrap_or_else(|e| panic!("{name} at {}: {e:#}", corner.name));
            }
        }
    }

    // a pull whose span ends `past` after an A edge's ramp starts (before it, if
    // negative), then a disable edge 6 ns later
    fn pull_then_edge(past: f64) -> Schedule {
        let arc = Arc { kind: Kind::Combinational, output_rising: true, slew: 0 };
        let disable = Arc { kind: Kind::Disable, output_rising: false, slew: 0 };
        let first = Event { pin: "A", at: 1e-9, rising: false, slew: 0.05e-9, arc: Some(arc) };
        let second = Event { pin: "TE_B", at: 7e-9, rising: true, slew: 0.05e-9, arc: Some(disable) };
        let to = first.start() + past - PULL_EDGE;
        Schedule { events: vec![first, second], pulls: vec![Pull { from: 0.2e-9, to, high: false }], stop: 13e-9 }
    }

    #[test]
    fn a_pull_that_runs_into_an_energy_window_fails_the_check() {
        assert!(message(check_windows(&pull_then_edge(1e-12))).contains("inside its energy window"));
        check_windows(&pull_then_edge(-1e-12)).unwrap();
    }

    #[test]
    fn an_energy_window_ends_where_a_pull_starts_and_a_disable_edge_has_none() {
        let found = schedule(&tristate(), &corner::TYP);
        let first = found.events.iter().position(|e| e.arc.map(|a| a.kind == Kind::Disable).unwrap_or(false)).unwrap();
        let (_, end) = energy_window(&found, first - 1).unwrap();
        assert!((end - pull_span(&found.pulls[0]).0).abs() < 1e-18);
        assert!(end < found.events[first].at - PULL_LEAD);
        assert!(energy_window(&found, first).is_none());
        // an edge with no pull after it keeps the window up to the next edge's start
        let (_, end) = energy_window(&found, 0).unwrap();
        assert!((end - found.events[1].start()).abs() < 1e-18);
    }

    #[test]
    fn a_window_shorter_than_twice_the_tail_fails_the_check() {
        let mut short = pull_then_edge(-1e-12);
        short.pulls.clear();
        short.events[1].at = short.events[0].at + 2.0 * STANDING_TAIL - 1e-12;
        assert!(message(check_windows(&short)).contains("shorter than twice"));
        short.events[1].at = short.events[0].at + 2.0 * STANDING_TAIL + 1e-12;
        check_windows(&short).unwrap();
    }

    #[test]
    fn ramp_spans_the_slew_over_twenty_to_eighty_percent() {
        assert!((ramp(0.15e-9) - 0.25e-9).abs() < 1e-18);
        let text = pwl(&schedule(&inverter(), &corner::TYP), "A", 1.2);
        assert!(text.starts_with("pwl(0.000000e0 0.000000 "), "{text}");
    }

    // WAVES

    #[test]
    fn garbled_or_short_wave_files_fail() {
        assert!(message(Waves::parse("", "w")).contains("empty"));
        assert!(message(Waves::parse(" v(y) time\n 0 0\n", "w")).contains("no time column"));
        assert!(message(Waves::parse(" time v(y)\n 0 0\n 1e-9\n", "w")).contains("columns"));
        assert!(message(Waves::parse(" time v(y)\n 0 0\n 1e-9 nan\n", "w")).contains("holds `nan`"));
        assert!(message(Waves::parse(" time v(y)\n 1e-9 0\n 0 0\n", "w")).contains("backwards"));
        assert!(message(Waves::parse(" time v(y)\n 0 0\n", "w")).contains("no data"));
    }

    #[test]
    fn crossings_are_found_in_their_own_direction_only() {
        let w = waves(&[0.0, 1.0, 2.0, 3.0], &[0.0, 1.0, 0.0, 1.0]);
        assert_eq!(w.crossing("v(y)", 0.5, true, 0.0, 3.0).unwrap(), Some(0.5));
        assert_eq!(w.crossing("v(y)", 0.5, false, 0.0, 3.0).unwrap(), Some(1.5));
        assert_eq!(w.crossing("v(y)", 0.5, true, 1.0, 3.0).unwrap(), Some(2.5));
        assert_eq!(w.crossing("v(y)", 2.0, true, 0.0, 3.0).unwrap(), None);
        // a sample that lands on the level counts once
        let w = waves(&[0.0, 1.0, 2.0], &[0.0, 0.5, 1.0]);
        assert_eq!(w.crossing("v(y)", 0.5, true, 0.0, 2.0).unwrap(), Some(1.0));
    }

    #[test]
    fn integral_of_a_ramp_is_its_area() {
        let w = waves(&[0.0, 1.0, 2.0], &[0.0, 2.0, 2.0]);
        assert!((w.integral("v(y)", 0.0, 2.0).unwrap() - 3.0).abs() < 1e-12);
        assert!((w.integral("v(y)", 0.5, 1.5).unwrap() - (0.75 + 1.0)).abs() < 1e-12);
    }

    #[test]
    fn time_point_lines_are_read_strictly() {
        let counts = point_lines("points a_l0 1234\nother\npoints b 5\n").unwrap();
        assert_eq!(counts["a_l0"], 1234);
        assert!(message(point_lines("points a 12x\n")).contains("garbled"));
        assert!(message(point_lines("points a\n")).contains("garbled"));
        assert!(message(point_lines("points a 3\npoints a 3\n")).contains("twice"));
    }

    // MEASURES

    fn one_edge() -> (Cell, Schedule) {
        let cell = inverter();
        let schedule = Schedule {
            events: vec![Event { pin: "A", at: 1e-9, rising: true, slew: 0.05e-9, arc: Some(Arc { kind: Kind::Combinational, output_rising: false, slew: 0 }) }],
            pulls: vec![],
            stop: 3e-9,
        };
        (cell, schedule)
    }

    fn edge_waves(y: &[f64], stop: f64) -> Waves {
        let time = [0.0, 0.9e-9, 1.1e-9, 1.2e-9, 1.3e-9, stop];
        let mut text = String::from(" time v(y) i(vvdd) i(va)\n");
        for (t, v) in time.iter().zip(y) {
            text.push_str(&format!(" {t:e} {v:e} -1e-9 0\n"));
        }
        Waves::parse(&text, "edge").unwrap()
    }

    #[test]
    fn a_clean_edge_gives_delay_and_slew() {
        let (cell, schedule) = one_edge();
        let waves = edge_waves(&[1.2, 1.2, 1.2, 0.6, 0.0, 0.0], 3e-9);
        let mut results = Results::default();
        measure(&cell, &corner::TYP, &schedule, &waves, 1, &mut results).unwrap();
        let found = edge(&results, &(Kind::Combinational, false, 0, 1)).unwrap();
        assert!((found.delay - 0.2e-9).abs() < 1e-15, "{found:?}");
        assert!((found.slew - 0.12e-9).abs() < 1e-15, "{found:?}");
    }

    #[test]
    fn an_aborted_transient_fails_although_its_waves_look_whole() {
        let (cell, schedule) = one_edge();
        let waves = edge_waves(&[1.2, 1.2, 1.2, 0.6, 0.0, 0.0], 2e-9);
        let text = message(measure(&cell, &corner::TYP, &schedule, &waves, 1, &mut Results::default()));
        assert!(text.contains("short of"), "{text}");
    }

    #[test]
    fn an_output_that_never_switches_fails() {
        let (cell, schedule) = one_edge();
        let waves = edge_waves(&[1.2; 6], 3e-9);
        assert!(message(measure(&cell, &corner::TYP, &schedule, &waves, 1, &mut Results::default())).contains("never crossed"));
    }

    #[test]
    fn an_output_that_had_not_settled_fails() {
        let (cell, schedule) = one_edge();
        let waves = edge_waves(&[1.0, 1.0, 1.0, 0.6, 0.0, 0.0], 3e-9);
        assert!(message(measure(&cell, &corner::TYP, &schedule, &waves, 1, &mut Results::default())).contains("not settled"));
    }

    #[test]
    fn a_delay_that_is_not_positive_fails() {
        // Y already half way before the input's 50 % point
        let (cell, mut schedule) = one_edge();
        schedule.events[0].at = 1.25e-9;
        schedule.events[0].slew = 0.5e-9;
        let waves = edge_waves(&[1.2, 1.2, 1.0, 0.6, 0.0, 0.0], 3e-9);
        let text = message(measure(&cell, &corner::TYP, &schedule, &waves, 1, &mut Results::default()));
        assert!(text.contains("not positive") || text.contains("not settled"), "{text}");
    }

    // LIMITS

    #[test]
    fn time_points_past_the_ceiling_fail() {
        let cell = inverter();
        within_ceiling(&cell, "typ", cell.ceiling("typ")).unwrap();
        assert!(message(within_ceiling(&cell, "typ", cell.ceiling("typ") + 1)).contains("past the ceiling"));
    }

    #[test]
    fn fine_step_comparison_holds_half_a_picosecond() {
        compare_reference(300.49e-12, 300.0e-12).unwrap();
        compare_reference(300.0e-12, 300.49e-12).unwrap();
        assert!(message(compare_reference(300.51e-12, 300.0e-12)).contains("apart"));
        assert!(message(compare_reference(300.0e-12, 300.51e-12)).contains("apart"));
    }

    #[test]
    fn the_two_figures_of_y_in_z_must_agree() {
        agree(1.099e-13, 1.0e-13).unwrap();
        agree(0.901e-13, 1.0e-13).unwrap();
        assert!(message(agree(1.101e-13, 1.0e-13)).contains("apart"));
        assert!(message(agree(0.899e-13, 1.0e-13)).contains("apart"));
    }

    #[test]
    fn second_figures_hold_their_bounds_either_side() {
        let hand = disable_slew_hand(0.5e-12, 0.1e-12);
        assert!((hand - 4f64.ln() * 0.6e-9).abs() < 1e-15);
        near(hand * 1.049, hand, DISABLE_SLEW_TOLERANCE, "slew").unwrap();
        near(hand * 0.951, hand, DISABLE_SLEW_TOLERANCE, "slew").unwrap();
        assert!(message(near(hand * 1.051, hand, DISABLE_SLEW_TOLERANCE, "slew")).contains("apart"));
        assert!(message(near(hand * 0.949, hand, DISABLE_SLEW_TOLERANCE, "slew")).contains("apart"));
        near(1.24, 1.0, ENABLE_ENERGY_TOLERANCE, "energy").unwrap();
        assert!(message(near(1.26, 1.0, ENABLE_ENERGY_TOLERANCE, "energy")).contains("apart"));
        assert!(message(near(2.0, 1.0, ENABLE_ENERGY_TOLERANCE, "energy")).contains("apart"));
        assert!(message(near(f64::NAN, 1.0, ENABLE_ENERGY_TOLERANCE, "energy")).contains("apart"));
    }

    #[test]
    fn ac_mean_is_the_trapezoid_mean_and_refuses_bad_points() {
        assert!((ac_mean(&[1.0, 2.0, 3.0]).unwrap() - 2.0).abs() < 1e-12);
        assert!((ac_mean(&[1.0, 1.0, 4.0]).unwrap() - 1.75).abs() < 1e-12);
        assert!(message(ac_mean(&[1.0])).contains("two points"));
        assert!(message(ac_mean(&[1.0, -1.0])).contains("not positive"));
    }

    #[test]
    fn states_cover_every_input_and_both_rails_in_z() {
        assert_eq!(states(&inverter()).len(), 2);
        let found = states(&tristate());
        assert_eq!(found.len(), 6);
        assert_eq!(found.iter().filter(|s| s.forced.is_some()).count(), 4);
        assert!(found.iter().any(|s| s.when() == "A&TE_B" && s.forced == Some(true)));
    }

    // PARALLEL FINGERS

    const FINGERS: &str = "* cell, extracted by Magic
.subckt cell A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 Y A VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 VDD A Y VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X4 Y A VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X5 Y A VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
XQ1 VDD A Y VSS npn13g2 nx=2
XQ2 VDD A Y VSS npn13g2 nx=2
Cw0 A Y 1e-16
.ends cell
";

    #[test]
    fn fingers_on_the_same_nets_with_the_same_parameters_merge() {
        let merged = merge_fingers(FINGERS, "cell").unwrap();
        assert_eq!((merged.before, merged.after), (6, 4));
        let lines: Vec<&str> = merged.text.lines().collect();
        assert!(lines[0].starts_with("* Generated by shoreflop char"), "{}", lines[0]);
        assert!(lines.contains(&"X0 Y A VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0 m=3"), "{}", merged.text);
        // swapped drain and source, other parameters, the other model and the HBTs stay apart
        for name in ["X1 ", "X3 ", "X4 ", "XQ1 ", "XQ2 ", "Cw0 "] {
            let line = lines.iter().find(|l| l.starts_with(name)).unwrap_or_else(|| panic!("{name}"));
            assert!(!line.contains(" m="), "{line}");
        }
        assert!(!merged.text.contains("X2 ") && !merged.text.contains("X5 "));
        assert_eq!(lines.last(), Some(&".ends cell"));
    }

    #[test]
    fn a_netlist_that_the_merge_cannot_read_fails() {
        let continued = FINGERS.replace("pre_layout=0\nX1", "\n+ pre_layout=0\nX1");
        assert!(message(merge_fingers(&continued, "cell")).contains("continues an instance"));
        let multiplied = FINGERS.replace("w=1u l=0.13u pre_layout=0\nX1", "w=1u l=0.13u m=2\nX1");
        assert!(message(merge_fingers(&multiplied, "cell")).contains("already has a multiplier"));
        assert!(message(merge_fingers("* empty\n.subckt cell A\n.ends\n", "cell")).contains("no instance"));
    }

    #[test]
    fn merged_and_extracted_delays_hold_a_tenth_of_a_picosecond() {
        compare_merged(600.09e-12, 600.0e-12).unwrap();
        compare_merged(600.0e-12, 600.09e-12).unwrap();
        assert!(message(compare_merged(600.11e-12, 600.0e-12)).contains("apart"));
        assert!(message(compare_merged(600.0e-12, 600.11e-12)).contains("apart"));
    }

    // SESSION SCRIPT

    fn script(names: &[&str], corner: Corner) -> String {
        let cells: Vec<Cell> = names.iter().map(|name| cell(name).unwrap()).collect();
        let netlists = cells.iter().map(|c| (c.name, PathBuf::from(format!("/nonexistent/{}.spice", c.name)))).collect();
        let reference = corner.name == "typ";
        control_script(&Plan { corner, cells, netlists, reference })
    }

    #[test]
    fn a_staged_cell_checks_its_merged_netlist_at_every_corner_and_its_step_at_typ() {
        let typ = script(&["shodfr_bt"], corner::TYP);
        for tag in ["shodfr_bt_l0", "shodfr_bt_l3", "shodfr_bt_check_merged", "shodfr_bt_check_extracted", "shodfr_bt_check_fine"] {
            assert!(typ.contains(&format!("points {tag} ")), "{tag}");
        }
        assert!(typ.contains("tran 1p") && typ.contains(&format!("0 {:e}", REFERENCE_STEP_PS * 1e-12)));
        // no stage cell, so no A edge
        assert!(!typ.contains("reference_ours"));
        let slow = script(&["shodfr_bt"], corner::SLOW);
        assert!(slow.contains("shodfr_bt_check_extracted") && !slow.contains("shodfr_bt_check_fine"));
        assert!(slow.contains("source shodfr_bt_aux_s0.cir") && slow.contains("source shodfr_bt_aux_s7.cir"));
    }

    #[test]
    fn the_bare_flip_flop_runs_as_before() {
        let text = script(&["shdfr"], corner::TYP);
        assert!(!text.contains("check") && !text.contains("reference_") && !text.contains("aux_open"));
        // its states are held from decks of their own, as the staged cell's are
        assert!(text.contains("source shdfr_aux_s0.cir") && text.contains("source shdfr_aux_s7.cir"));
        assert_eq!(text.matches("\nop\n").count(), 0);
        let both = script(&["shbinv_nx1", "shdfr", "shodfr_bt"], corner::TYP);
        assert!(both.contains("reference_ours") && both.contains("reference_fine") && both.contains("shodfr_bt_check_fine"));
    }

    // THE WHOLE SESSION

    // The inconsistent initial condition aborts the transient, and char must
    // fail although ngspice exits 0 and goes on with the next command.
    #[test]
    fn inconsistent_initial_condition_fails_char() {
        if std::env::var("PDK_ROOT").is_err() {
            panic!("PDK_ROOT is not set, so the session cannot run");
        }
        let cases = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/char/inconsistent_ic");
        let plan = plan("typ", &["shbinv_nx1".into()], &cases).unwrap();
        let plan = Plan { reference: false, ..plan };
        let runs = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/test-runs/char");
        let text = message(run(&plan, &runs));
        assert!(text.contains("aborted") || text.contains("timestep too small"), "{text}");
    }
}
