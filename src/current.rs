use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::circuit::{self, Circuit, Device, Direction, Kind};
use crate::corner::{Corner, FAST};
use crate::datasheet;
use crate::geom::Layer;
use crate::library;
use crate::router::rules;
use crate::spice;
use crate::wiring::{self, Least, Row};

// THE STAGE'S TERMINALS

// the devices of the output stage, in the order of src/circuit.rs
pub const STAGE: [&str; 9] = ["P1", "N1", "Qb", "Rb", "Qa", "N2", "N3", "Pb", "Na"];
pub const PIN: &str = "pin";
pub const WINDOWS: [&str; 2] = ["fall", "rise"];
const DIRECTIONS: [&str; 2] = ["in", "out"];
const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

// the bench's own charge measures, which the run prints beside the meters'
const LOAD: &str = "q_load";
const BENCH_CHARGES: [&str; 4] = ["q_load_fall", "q_load_rise", "q_supply_fall", "q_supply_rise"];

// the output pin's meter and the load must agree this closely, each window
const LOAD_TOLERANCE: f64 = 0.01;
const LOAD_FLOOR: f64 = 1e-16; // C

const FLOOR_POINTS: u64 = 1000;

// Every terminal of one stage device on one power-path net, all fingers together.
// The device "pin" is the cell's output port.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Terminal {
    pub device: String,
    pub net: String,
}

impl Terminal {
    fn tag(&self) -> String {
        format!("{}_{}", self.device, self.net).to_lowercase()
    }

    // ngspice reads "probe" inside a measured vector's name as its .probe
    // keyword and looks for "save" there instead, so the sources are meters.
    fn meter(&self) -> String {
        format!("Vmeter_{}_{}", self.device, self.net)
    }

    fn inner(&self) -> String {
        format!("{}_at_{}", self.net, self.device)
    }

    pub fn measure(&self, direction: &str, window: &str) -> String {
        format!("q_{}_{direction}_{window}", self.tag())
    }

    fn label(&self) -> String {
        match self.device.as_str() {
            PIN => format!("{} at the pin", self.net),
            device => format!("{} at {device}", self.net),
        }
    }
}

pub fn output(circuit: &Circuit) -> Result<&str> {
    let mut outputs = circuit.ports.iter().filter(|p| p.direction == Direction::Output);
    match (outputs.next(), outputs.next()) {
        (Some(port), None) => Ok(&port.name),
        _ => bail!("{} has no single output port", circuit.name),
    }
}

// bu, bd, the output, Qb's emitter ballast and the supplies
pub fn power_nets(circuit: &Circuit) -> Result<Vec<String>> {
    let out = output(circuit)?;
    Ok(["bu", "bd", out, "eb", "VDD", "VSS"].iter().map(|n| n.to_string()).collect())
}

fn stage_device<'a>(circuit: &'a Circuit, name: &str) -> Result<&'a Device> {
    circuit
        .devices
        .iter()
        .find(|d| d.name == name)
        .ok_or_else(|| anyhow!("{} has no stage device {name}", circuit.name))
}

pub fn terminals(circuit: &Circuit) -> Result<Vec<Terminal>> {
    let nets = power_nets(circuit)?;
    let mut found = vec![];
    for name in STAGE {
        for (_, net) in &stage_device(circuit, name)?.nets {
            let terminal = Terminal { device: name.to_string(), net: net.clone() };
            if nets.contains(net) && !found.contains(&terminal) {
                found.push(terminal);
            }
        }
    }
    found.push(Terminal { device: PIN.to_string(), net: output(circuit)?.to_string() });
    Ok(found)
}

pub fn circuit_of(cell: &str) -> Result<Circuit> {
    let row = library::CELLS
        .iter()
        .find(|row| row.name == cell)
        .ok_or_else(|| anyhow!("{cell} is not a cell of the library"))?;
    circuit::build(cell, &row.options)
}

// METERED COPY
// The extracted cell again, with each stage device's terminals on a power-path
// net moved to a node of their own and a 0 V source from the net to that node.
// ngspice gives an OSDI device's DC currents only, without its charge currents,
// and the HBT's own base current misses part of its charge, so the meters are
// the exact terminal currents. Two B sources a meter hold the current's parts
// in either direction, which the measures integrate.

struct Instance<'a> {
    name: &'a str,
    nets: Vec<&'a str>,
    model: &'a str,
    parameters: Vec<&'a str>,
}

fn instance(line: &str) -> Result<Instance<'_>> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let model_at = words
        .iter()
        .rposition(|w| !w.contains('='))
        .filter(|at| *at >= 2)
        .ok_or_else(|| anyhow!("no model"))?;
    Ok(Instance {
        name: words[0],
        nets: words[1..model_at].to_vec(),
        model: words[model_at],
        parameters: words[model_at + 1..].to_vec(),
    })
}

// the extracted instance is a finger, or the whole, of this device
fn matches(device: &Device, instance: &Instance) -> bool {
    let net = |terminal: &str| device.net(terminal).unwrap_or("");
    let nets = &instance.nets;
    match device.variant.kind {
        Kind::Nmos | Kind::Pmos => {
            let model = if device.variant.kind == Kind::Nmos { "sg13_lv_nmos" } else { "sg13_lv_pmos" };
            instance.model.eq_ignore_ascii_case(model)
                && nets.len() == 4
                && nets[1] == net("G")
                && nets[3] == net("W")
                && ((nets[0] == net("D") && nets[2] == net("S")) || (nets[0] == net("S") && nets[2] == net("D")))
        }
        Kind::Npn => {
            instance.model.eq_ignore_ascii_case("npn13g2") && nets.len() == 4 && *nets == [net("C"), net("B"), net("E"), net("BN")]
        }
        Kind::Rsil => {
            instance.model.eq_ignore_ascii_case("rsil")
                && nets.len() == 3
                && nets[2] == net("BN")
                && ((nets[0] == net("PLUS") && nets[1] == net("MINUS")) || (nets[0] == net("MINUS") && nets[1] == net("PLUS")))
        }
        Kind::Ntap1 | Kind::Ptap1 => false,
    }
}

fn fingers(device: &Device) -> u32 {
    match device.variant.kind {
        Kind::Nmos | Kind::Pmos => device.variant.ng,
        _ => 1,
    }
}

// continuation lines joined
fn logical_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = vec![];
    for line in text.lines() {
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => lines.push(line.trim_end().to_string()),
        }
    }
    lines
}

pub fn metered_copy(netlist: &str, circuit: &Circuit, source: &str) -> Result<String> {
    let nets = power_nets(circuit)?;
    let signal: Vec<&String> = nets.iter().filter(|n| !SUPPLIES.contains(&n.as_str())).collect();
    let out = output(circuit)?;
    let all = terminals(circuit)?;

    let mut copy = format!(
        "* metered copy of {} written by shoreflop current from {source}: a 0 V meter at each stage terminal on a power-path net\n",
        circuit.name
    );
    let mut inside = false;
    let mut done = false;
    let mut counted: BTreeMap<&str, u32> = BTreeMap::new();
    for (index, line) in logical_lines(netlist).iter().enumerate() {
        let at = || format!("line {}: {line}", index + 1);
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().map(|w| w.to_lowercase()).unwrap_or_default();

        // subcircuit
        if first == ".subckt" {
            if words.get(1).map(|w| w.eq_ignore_ascii_case(&circuit.name)) != Some(true) || inside || done {
                bail!("{}: a subcircuit other than {}, or a second one", at(), circuit.name);
            }
            if words.iter().skip(2).filter(|w| **w == out).count() != 1 {
                bail!("{}: the ports name {out} not exactly once", at());
            }
            let ports: Vec<String> = words.iter().map(|w| if *w == out { format!("{out}_at_{PIN}") } else { w.to_string() }).collect();
            writeln!(copy, "{}", ports.join(" ")).unwrap();
            inside = true;
            continue;
        }
        if first == ".ends" {
            if !inside {
                bail!("{}: .ends outside the subcircuit", at());
            }
            for terminal in &all {
                let (meter, tag) = (terminal.meter(), terminal.tag());
                writeln!(copy, "{meter} {} {} 0", terminal.net, terminal.inner()).unwrap();
                writeln!(copy, "Bmeter_{tag}_in meter_{tag}_in 0 v=max(i({meter}),0)").unwrap();
                writeln!(copy, "Bmeter_{tag}_out meter_{tag}_out 0 v=max(-i({meter}),0)").unwrap();
            }
            writeln!(copy, "{line}").unwrap();
            inside = false;
            done = true;
            continue;
        }
        if !inside || first.is_empty() || first.starts_with('*') {
            writeln!(copy, "{line}").unwrap();
            continue;
        }

        // elements
        match first.chars().next() {
            Some('c') | Some('r') if words.len() == 4 => {
                if let Some(net) = signal.iter().find(|n| words[1..3].contains(&n.as_str())) {
                    if first.starts_with('r') {
                        bail!("{}: a resistor on {net} would carry current past the meters", at());
                    }
                }
                writeln!(copy, "{line}").unwrap();
            }
            Some('x') => {
                let found = instance(line).with_context(at)?;
                let candidates: Vec<&Device> = circuit.devices.iter().filter(|d| matches(d, &found)).collect();
                let stage: Vec<&&Device> = candidates.iter().filter(|d| STAGE.contains(&d.name.as_str())).collect();
                match (stage.len(), candidates.len()) {
                    (0, _) => {
                        if let Some(net) = signal.iter().find(|n| found.nets.contains(&n.as_str())) {
                            bail!("{}: {} is on {net} but is no stage device, so its current would go unmetered", at(), found.name);
                        }
                        writeln!(copy, "{line}").unwrap();
                    }
                    (1, 1) => {
                        let device = stage[0];
                        *counted.entry(&device.name).or_default() += 1;
                        let moved: Vec<String> = found
                            .nets
                            .iter()
                            .map(|n| if nets.iter().any(|p| p == n) { format!("{n}_at_{}", device.name) } else { n.to_string() })
                            .collect();
                        let mut words = vec![found.name.to_string()];
                        words.extend(moved);
                        words.push(found.model.to_string());
                        words.extend(found.parameters.iter().map(|p| p.to_string()));
                        writeln!(copy, "{}", words.join(" ")).unwrap();
                    }
                    _ => {
                        let names: Vec<&str> = candidates.iter().map(|d| d.name.as_str()).collect();
                        bail!("{}: {} matches the devices {} alike", at(), found.name, names.join(", "));
                    }
                }
            }
            _ => bail!("{}: not an element that the metered copy reads", at()),
        }
    }
    if !done {
        bail!("the netlist has no subcircuit {} closed by .ends", circuit.name);
    }

    // every finger of every stage device
    for name in STAGE {
        let device = stage_device(circuit, name)?;
        let seen = counted.get(name).copied().unwrap_or(0);
        if seen != fingers(device) {
            bail!("the netlist has {seen} instances of {name}, the circuit {}", fingers(device));
        }
    }
    Ok(copy)
}

// DECK
// The SOA bench as signoff runs it, at the fast corner, on the metered copy,
// with the meters' measures in the bench's own fall and rise windows.

#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    pub name: &'static str,
    pub from: String,
    pub to: String,
}

// the windows of the bench's load measures
pub fn windows(bench: &str) -> Result<Vec<Window>> {
    let mut found = vec![];
    for name in WINDOWS {
        let measure = format!("{LOAD}_{name}");
        let mut window = None;
        for line in bench.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() < 4 || !words[0].eq_ignore_ascii_case(".meas") || !words[2].eq_ignore_ascii_case(&measure) {
                continue;
            }
            let key = |key: &str| words.iter().find_map(|w| w.strip_prefix(key)).filter(|v| !v.is_empty()).map(str::to_string);
            let (Some(from), Some(to)) = (key("from="), key("to=")) else {
                bail!("the bench's measure {measure} has no from= and to=");
            };
            if window.replace(Window { name, from, to }).is_some() {
                bail!("the bench measures {measure} twice");
            }
        }
        found.push(window.ok_or_else(|| anyhow!("the bench has no measure {measure}, whose window the meters take"))?);
    }
    Ok(found)
}

pub fn deck(cell: &str, corner: &Corner, metered: &str, bench: &str, terminals: &[Terminal]) -> Result<String> {
    let windows = windows(bench)?;
    let mut deck = String::new();
    writeln!(deck, "* shoreflop current: {cell} at {}, the SOA bench on the metered copy", corner.label()).unwrap();
    deck.push_str(&corner.header());
    writeln!(deck, ".option acct").unwrap();
    writeln!(deck, ".include {metered}").unwrap();
    for line in bench.lines().skip(1) {
        if !line.trim().eq_ignore_ascii_case(".end") {
            writeln!(deck, "{line}").unwrap();
        }
    }

    writeln!(deck, "\n* TERMINAL CHARGE").unwrap();
    for terminal in terminals {
        let tag = terminal.tag();
        writeln!(deck, ".save v(x1.meter_{tag}_in) v(x1.meter_{tag}_out)").unwrap();
        for window in &windows {
            for direction in DIRECTIONS {
                writeln!(
                    deck,
                    ".meas tran {} integ v(x1.meter_{tag}_{direction}) from={} to={}",
                    terminal.measure(direction, window.name),
                    window.from,
                    window.to
                )
                .unwrap();
            }
        }
    }
    deck.push_str(".end\n");
    Ok(deck)
}

// CHARGES
// "in" is charge from the net into the device (for the pin, into the load),
// "out" the other way; C, each window in WINDOWS order

#[derive(Clone, Debug, PartialEq)]
pub struct Charge {
    pub terminal: Terminal,
    pub into: [f64; 2],
    pub out: [f64; 2],
}

pub fn charges(measures: &BTreeMap<String, f64>, terminals: &[Terminal]) -> Result<Vec<Charge>> {
    let mut expected: BTreeSet<String> = BENCH_CHARGES.iter().map(|n| n.to_string()).collect();
    let mut found = vec![];
    let mut missing = vec![];
    for terminal in terminals {
        let mut charge = Charge { terminal: terminal.clone(), into: [0.0; 2], out: [0.0; 2] };
        for (k, window) in WINDOWS.iter().enumerate() {
            for direction in DIRECTIONS {
                let name = terminal.measure(direction, window);
                expected.insert(name.clone());
                let Some(&value) = measures.get(&name) else {
                    missing.push(name);
                    continue;
                };
                if !(value.is_finite() && value >= 0.0) {
                    bail!("measure {name} = {value:e} is not a charge of zero or more");
                }
                let side = if direction == "in" { &mut charge.into } else { &mut charge.out };
                side[k] = value;
            }
        }
        found.push(charge);
    }
    for name in BENCH_CHARGES {
        if !measures.contains_key(name) {
            missing.push(name.to_string());
        }
    }
    if !missing.is_empty() {
        bail!("charge measures missing: {}", missing.join(", "));
    }

    // a misspelt terminal would drop out of its net unseen
    for name in measures.keys().filter(|n| n.starts_with("q_")) {
        if !expected.contains(name) {
            bail!("measure {name} names no terminal of the stage and window (fall, rise)");
        }
    }

    // the output meter against the bench's load
    let pin = found
        .iter()
        .find(|c| c.terminal.device == PIN)
        .ok_or_else(|| anyhow!("no meter at the output pin"))?;
    for (k, window) in WINDOWS.iter().enumerate() {
        let load = measures[&format!("{LOAD}_{window}")];
        let metered = pin.into[k] - pin.out[k];
        if (metered - load).abs() > LOAD_TOLERANCE * load.abs() + LOAD_FLOOR {
            bail!(
                "on the {window} the output meter passes {:.4} pC to the load, but the load takes {:.4} pC",
                metered * 1e12,
                load * 1e12
            );
        }
    }
    Ok(found)
}

// BRANCHES
// A branch is one device's connection to a net, or the net's wiring that every
// connection may share. The route report gives each net's narrowest line and
// fewest cuts but not where they are, so every branch of a net is held to the
// least element of the whole net. The shared wiring carries, in each window,
// the larger of the charge entering the net at its terminals and the charge
// leaving it, which at every instant bounds the current in any piece of it.
// Both directions count alike. For VDD and VSS only the stage's own terminals
// count; the rails and the front end's connections are not in the sum.

#[derive(Clone, Debug, PartialEq)]
pub struct Branch {
    pub name: String,
    pub net: String,
    pub charge: [f64; 2], // C, each window
    pub rating: f64,      // A
    pub set_by: String,
    pub minimum: f64, // A, the same layers at minimum width and one cut
}

impl Branch {
    pub fn cycle(&self) -> f64 {
        self.charge.iter().sum()
    }

    // alternating data: one rise and one fall every two bits
    pub fn current(&self, rate: f64) -> f64 {
        self.cycle() * rate / 2.0
    }

    pub fn within(&self, rate: f64) -> bool {
        datasheet::within_rating(self.cycle(), self.rating, rate)
    }
}

fn minimum_rows(rows: &[Row]) -> Vec<Row> {
    rows.iter()
        .map(|row| {
            let least = match (row.layer, row.least) {
                (Layer::Metal1, Least::Width(_)) => Least::Width(rules::METAL1.width.value),
                (Layer::Metal2, Least::Width(_)) => Least::Width(rules::METAL2.width.value),
                (Layer::Metal3, Least::Width(_)) => Least::Width(rules::METAL3.width.value),
                (_, Least::Cuts(_)) => Least::Cuts(1),
                (_, least) => least,
            };
            Row { layer: row.layer, least }
        })
        .collect()
}

pub fn branches(charges: &[Charge], wiring: &wiring::Wiring, nets: &[String]) -> Result<Vec<Branch>> {
    let mut out = vec![];
    for net in nets {
        // the stage's supply terminals route to taps of their own
        let routed = if SUPPLIES.contains(&net.as_str()) { crate::gen::stage_supply(net) } else { net.clone() };
        let rows = wiring.nets.get(&routed).ok_or_else(|| anyhow!("the route report has no wiring of {routed}"))?;
        let (rating, set_by) = wiring::net_limit_ma(rows).with_context(|| format!("the wiring of {net}"))?;
        let (minimum, _) = wiring::net_limit_ma(&minimum_rows(rows))?;
        let branch = |name: String, charge: [f64; 2]| Branch {
            name,
            net: net.clone(),
            charge,
            rating: rating * 1e-3,
            set_by: set_by.clone(),
            minimum: minimum * 1e-3,
        };

        let on_net: Vec<&Charge> = charges.iter().filter(|c| &c.terminal.net == net).collect();
        if on_net.is_empty() {
            bail!("no metered terminal on {net}");
        }
        for charge in &on_net {
            out.push(branch(charge.terminal.label(), [0, 1].map(|k| charge.into[k] + charge.out[k])));
        }
        let shared = [0, 1].map(|k| {
            let entering: f64 = on_net.iter().map(|c| c.out[k]).sum();
            let leaving: f64 = on_net.iter().map(|c| c.into[k]).sum();
            entering.max(leaving)
        });
        let name = if SUPPLIES.contains(&net.as_str()) { format!("{net}, the stage's terminals together") } else { format!("{net}, the whole net") };
        out.push(branch(name, shared));
    }
    Ok(out)
}

pub fn past_rating(branches: &[Branch], rate: f64) -> Vec<&Branch> {
    branches.iter().filter(|b| !b.within(rate)).collect()
}

// the branch that reaches its rating at the lowest rate, and that rate
pub fn worst(branches: &[Branch]) -> Result<(String, f64)> {
    let rated: Vec<(String, f64, f64)> = branches.iter().map(|b| (b.name.clone(), b.cycle(), b.rating)).collect();
    let (rate, name, _) = datasheet::current_limit(&rated)?;
    Ok((name, rate))
}

// TABLE

pub fn table(branches: &[Branch], rate: f64) -> String {
    let mut out = String::new();
    writeln!(
        out,
        "| Branch | Fall (pC) | Rise (pC) | Current (mA) | Rating (mA) | Set by | Rate at rating (Mb/s) | Rate at minimum wiring (Mb/s) | Verdict |"
    )
    .unwrap();
    writeln!(out, "|---|---|---|---|---|---|---|---|---|").unwrap();
    for branch in branches {
        writeln!(
            out,
            "| {} | {:.4} | {:.4} | {:.4} | {:.2} | {} | {:.0} | {:.0} | {} |",
            branch.name,
            branch.charge[0] * 1e12,
            branch.charge[1] * 1e12,
            branch.current(rate) * 1e3,
            branch.rating * 1e3,
            branch.set_by,
            datasheet::rate_at_rating(branch.cycle(), branch.rating) / 1e6,
            datasheet::rate_at_rating(branch.cycle(), branch.minimum) / 1e6,
            if branch.within(rate) { "within" } else { "PAST" }
        )
        .unwrap();
    }
    out
}

// THE RATE
// the maximum rate of the cell in doc/datasheet.md at one corner, bits a second

pub fn datasheet_rate(text: &str, cell: &str) -> Result<f64> {
    datasheet_rate_at(text, cell, FAST.name)
}

pub fn datasheet_rate_at(text: &str, cell: &str, corner: &str) -> Result<f64> {
    let cells = |line: &str| -> Vec<String> { line.trim().trim_matches('|').split('|').map(|c| c.trim().to_string()).collect() };
    let lines: Vec<&str> = text.lines().collect();
    let headers: Vec<usize> = (0..lines.len()).filter(|&k| lines[k].starts_with("| Cell | Corner |")).collect();
    if headers.is_empty() {
        bail!("the datasheet has no table of cells and corners");
    }

    // each table with its own columns; a table ends at the first line that is not a row
    let mut found = None;
    for &at in &headers {
        let columns = cells(lines[at]);
        let column = |name: &str| columns.iter().position(|c| c == name);
        let (at_cell, at_corner) = match (column("Cell"), column("Corner")) {
            (Some(at_cell), Some(at_corner)) => (at_cell, at_corner),
            _ => bail!("the datasheet's table header {:?} is garbled", lines[at]),
        };
        for line in lines[at + 1..].iter().take_while(|l| l.starts_with('|')) {
            let row = cells(line);
            if row.get(at_cell).map(String::as_str) != Some(cell) || row.get(at_corner).map(String::as_str) != Some(corner) {
                continue;
            }
            let at_rate = column("Max rate (Mb/s)").ok_or_else(|| anyhow!("the datasheet's table of {cell} has no column \"Max rate (Mb/s)\""))?;
            if row.len() != columns.len() {
                bail!("the datasheet row of {cell} at {} has {} columns, not {}", corner, row.len(), columns.len());
            }
            let rate: f64 = row[at_rate].parse().map_err(|_| anyhow!("the datasheet's maximum rate of {cell} is {:?}", row[at_rate]))?;
            if !(rate.is_finite() && rate > 0.0) || found.replace(rate).is_some() {
                bail!("the datasheet gives {cell} at {} a maximum rate that is not one positive number", corner);
            }
        }
    }
    found.map(|rate| rate * 1e6).ok_or_else(|| anyhow!("the datasheet has no row of {cell} at {}", corner))
}

// The current limit of a cell from its metered run (make check-current or the
// meter runs of make datasheet) and its route report: the rate, and the branch
// that sets it
pub fn metered_limit(cell: &str, metered: &Path, routes: &Path) -> Result<(f64, String)> {
    let log = read(&metered.join(format!("current_{cell}")).join(format!("current_{cell}.log")))?;
    let report = read(&routes.join(format!("{cell}.route.txt")))?;
    let (branches, _) = judge(cell, &circuit_of(cell)?, &log, &report, 1.0)?;
    let (branch, rate) = worst(&branches)?;
    Ok((rate, branch))
}

pub fn rate_from(text: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(rate) if rate.is_finite() && rate > 0.0 => Ok(rate * 1e6),
        _ => bail!("the rate {text} is not a positive number of Mb/s"),
    }
}

// COMMAND

pub struct Paths {
    pub netlist: PathBuf,
    pub bench: PathBuf,
    pub routes: PathBuf,
    pub out: PathBuf,
    pub log: Option<PathBuf>,
}

fn read(path: &Path) -> Result<String> {
    let bytes = std::fs::read(path).with_context(|| format!("cannot read {}", path.display()))?;
    Ok(String::from_utf8_lossy(&bytes).into_owned())
}

// The run's folder holds the metered copy, the deck and its log.
pub fn run(cell: &str, circuit: &Circuit, paths: &Paths) -> Result<PathBuf> {
    let name = format!("current_{cell}");
    let dir = paths.out.join(&name);
    std::fs::create_dir_all(&dir).with_context(|| format!("cannot create {}", dir.display()))?;
    let metered = format!("{cell}.metered.spice");
    let copy = metered_copy(&read(&paths.netlist)?, circuit, &paths.netlist.display().to_string())
        .with_context(|| format!("metered copy of {}", paths.netlist.display()))?;
    std::fs::write(dir.join(&metered), copy)?;
    let deck = deck(cell, &FAST, &metered, &read(&paths.bench)?, &terminals(circuit)?).with_context(|| paths.bench.display().to_string())?;
    Ok(spice::run(&paths.out, &name, &deck, FLOOR_POINTS)?.log)
}

pub fn judge(cell: &str, circuit: &Circuit, log: &str, report: &str, rate: f64) -> Result<(Vec<Branch>, String)> {
    spice::sound(log)?;
    let measures = spice::measures(log)?;
    let charges = charges(&measures, &terminals(circuit)?)?;
    let wiring = wiring::read(report).context("route report")?;
    let branches = branches(&charges, &wiring, &power_nets(circuit)?).with_context(|| cell.to_string())?;
    let (first, limit) = worst(&branches).with_context(|| cell.to_string())?;

    let mut text = table(&branches, rate);
    let supply: f64 = WINDOWS.iter().map(|w| -measures[&format!("q_supply_{w}")]).sum();
    writeln!(
        text,
        "\nThe first branch to reach its rating is {first}, at {:.0} Mb/s. The cell's VDD pin gives {:.4} pC a cycle, the front end's share included. \
The contacts and cuts inside the device access cells are not in the route report and are not rated here.",
        limit / 1e6,
        supply * 1e12
    )
    .unwrap();
    Ok((branches, text))
}

pub fn command(cell: &str, paths: &Paths, rate: f64) -> Result<()> {
    let circuit = circuit_of(cell)?;
    let log_path = match &paths.log {
        Some(path) => path.clone(),
        None => run(cell, &circuit, paths)?,
    };
    let (branches, text) = judge(cell, &circuit, &read(&log_path)?, &read(&paths.routes)?, rate)
        .with_context(|| format!("current: {} with {}", log_path.display(), paths.routes.display()))?;

    println!(
        "{cell} at {}, alternating data at {:.0} Mb/s, from {} and {}\n",
        FAST.label(),
        rate / 1e6,
        log_path.display(),
        paths.routes.display()
    );
    print!("{text}");
    let past = past_rating(&branches, rate);
    if !past.is_empty() {
        let names: Vec<String> = past.iter().map(|b| format!("{} ({:.4} mA against {:.2} mA)", b.name, b.current(rate) * 1e3, b.rating * 1e3)).collect();
        bail!("{cell}: past the rating at {:.0} Mb/s: {}", rate / 1e6, names.join(", "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    // the first layout's minimum wiring, the stage's supply rows copied from the supplies' own
    const ROUTES: &str = include_str!("../tests/cases/wiring/minimum.route.txt");

    fn inverter() -> Circuit {
        circuit_of("shbinv_nx1").unwrap()
    }

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("expected a failure"))
    }

    // Every meter at a small charge, the changes on top, and the load as the
    // output meter gives it. Lines as ngspice prints them, in the given order.
    fn log(changes: &[(&str, f64)], reversed: bool) -> String {
        let mut values: BTreeMap<String, f64> = BTreeMap::new();
        for terminal in terminals(&inverter()).unwrap() {
            for window in WINDOWS {
                for direction in DIRECTIONS {
                    values.insert(terminal.measure(direction, window), 1e-16);
                }
            }
        }
        for (name, value) in changes {
            values.insert(name.to_string(), *value);
        }
        for window in WINDOWS {
            let pin = |direction: &str| values[&format!("q_pin_y_{direction}_{window}")];
            let load = pin("in") - pin("out");
            values.entry(format!("q_load_{window}")).or_insert(load);
            values.entry(format!("q_supply_{window}")).or_insert(-1e-13);
        }
        let mut lines: Vec<String> = values.iter().map(|(name, value)| format!("{name:<20}=  {value:e} from=  1.000000e-09 to=  1.100000e-08")).collect();
        if reversed {
            lines.reverse();
        }
        format!("No. of Data Rows : 4220\n\n{}\n\nTotal elapsed time (seconds) = 17.2 \n", lines.join("\n"))
    }

    fn judged(changes: &[(&str, f64)], reversed: bool, rate: f64) -> Result<Vec<Branch>> {
        Ok(judge("shbinv_nx1", &inverter(), &log(changes, reversed), ROUTES, rate)?.0)
    }

    fn find<'a>(branches: &'a [Branch], name: &str) -> &'a Branch {
        branches.iter().find(|b| b.name == name).unwrap_or_else(|| panic!("no branch {name}"))
    }

    fn close(a: f64, b: f64) -> bool {
        ((a - b) / b).abs() < 1e-9
    }

    // TERMINALS

    #[test]
    fn every_stage_device_meets_its_power_nets() {
        let found: Vec<String> = terminals(&inverter()).unwrap().iter().map(|t| t.tag()).collect();
        for tag in ["p1_vdd", "p1_bu", "n1_bu", "n1_y", "n1_vss", "qb_vdd", "qb_bu", "qb_eb", "qb_vss", "rb_eb", "rb_y", "rb_vss", "qa_y", "qa_bd", "qa_vss", "n2_y", "n2_bd", "n2_vss", "n3_bd", "n3_bu", "n3_vss", "pb_bu", "pb_y", "pb_vdd", "na_bd", "na_vss", "pin_y"] {
            assert!(found.contains(&tag.to_string()), "{tag}");
        }
        assert_eq!(found.len(), 27);
        // a registered cell's output is PAD
        let registered = terminals(&circuit_of("shodfr_bt").unwrap()).unwrap();
        assert!(registered.iter().any(|t| t.device == "N2" && t.net == "PAD"));
        assert!(registered.iter().all(|t| t.net != "Y"));
    }

    // METERED COPY

    // A netlist as Magic writes it: every finger its own instance, alternating
    // in orientation, and wire capacitors between the nets.
    fn extracted(circuit: &Circuit) -> String {
        let mut text = format!("* {}, extracted by Magic\n.subckt {} A Y VDD VSS\n", circuit.name, circuit.name);
        let mut number = 0;
        for device in circuit.devices.iter().filter(|d| !d.decap) {
            let net = |t: &str| device.net(t).unwrap().to_string();
            let mut line = |nets: Vec<String>, model: &str, parameters: &str| {
                writeln!(text, "X{number} {} {model} {parameters}", nets.join(" ")).unwrap();
                number += 1;
            };
            match device.variant.kind {
                Kind::Nmos | Kind::Pmos => {
                    let model = if device.variant.kind == Kind::Nmos { "sg13_lv_nmos" } else { "sg13_lv_pmos" };
                    for finger in 0..device.variant.ng {
                        let (d, s) = if finger % 2 == 0 { (net("D"), net("S")) } else { (net("S"), net("D")) };
                        line(vec![d, net("G"), s, net("W")], model, "w=1u l=0.13u pre_layout=0");
                    }
                }
                Kind::Npn => line(vec![net("C"), net("B"), net("E"), net("BN")], "npn13g2", "nx=1"),
                Kind::Rsil => line(vec![net("MINUS"), net("PLUS"), net("BN")], "rsil", "l=11u w=0.5u"),
                _ => {}
            }
        }
        text.push_str("Cw0 Y bd 4.8e-15\nCw1 VDD VSS 3.1e-14\nRfloat0 net_1 0 1e15\n.ends shbinv_nx1\n");
        text
    }

    #[test]
    fn the_copy_meters_each_terminal_and_keeps_the_rest() {
        let circuit = inverter();
        let netlist = extracted(&circuit);
        let copy = metered_copy(&netlist, &circuit, "a test").unwrap();
        assert!(copy.contains(".subckt shbinv_nx1 A Y_at_pin VDD VSS\n"));
        assert!(copy.contains("Vmeter_pin_Y Y Y_at_pin 0\n"));
        assert!(copy.contains("Vmeter_N2_bd bd bd_at_N2 0\n"));
        assert!(copy.contains("Bmeter_n2_bd_out meter_n2_bd_out 0 v=max(-i(Vmeter_N2_bd),0)\n"));
        assert!(copy.contains("Cw0 Y bd 4.8e-15\n"));
        // a finger of P1 and one of the front end
        assert!(copy.contains(" bu_at_P1 ai VDD_at_P1 VDD_at_P1 sg13_lv_pmos w=1u"));
        assert!(copy.contains(" a1 A VDD VDD sg13_lv_pmos"));
        assert_eq!(copy.lines().filter(|l| l.starts_with("Vmeter_")).count(), 27);
        // the meters stand before .ends
        assert!(copy.find("Vmeter_pin_Y").unwrap() < copy.find(".ends").unwrap());
    }

    #[test]
    fn a_lost_finger_or_a_stranger_on_a_power_net_fails() {
        let circuit = inverter();
        let netlist = extracted(&circuit);
        let finger = netlist.lines().find(|l| l.contains(" bd ck VSS VSS ") || l.contains(" VSS ck bd VSS ")).unwrap();
        let lost = netlist.replacen(&format!("{finger}\n"), "", 1);
        let fingers = circuit.devices.iter().find(|d| d.name == "Na").unwrap().variant.ng;
        assert!(message(metered_copy(&lost, &circuit, "a test")).contains(&format!("instances of Na, the circuit {fingers}")));
        let stranger = netlist.replace(".ends", "X999 bd a1 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends");
        assert!(message(metered_copy(&stranger, &circuit, "a test")).contains("is on bd but is no stage device"));
        let resistor = netlist.replace(".ends", "R1 Y eb 10\n.ends");
        assert!(message(metered_copy(&resistor, &circuit, "a test")).contains("past the meters"));
        let unread = netlist.replace(".ends", "M1 Y ai bd VSS nmos\n.ends");
        assert!(message(metered_copy(&unread, &circuit, "a test")).contains("not an element"));
        assert!(message(metered_copy(&netlist.replace(".ends shbinv_nx1", ""), &circuit, "a test")).contains("closed by .ends"));
    }

    // DECK

    #[test]
    fn the_deck_takes_the_benchs_windows() {
        let bench = include_str!("../benches/soa_shbinv_nx1.sp");
        let found = windows(bench).unwrap();
        assert_eq!(found[0], Window { name: "fall", from: "1n".into(), to: "11n".into() });
        assert_eq!(found[1], Window { name: "rise", from: "11n".into(), to: "21n".into() });
        let deck = deck("shbinv_nx1", &FAST, "m.spice", bench, &terminals(&inverter()).unwrap()).unwrap();
        assert!(deck.contains(".lib cornerMOSlv.lib mos_ff\n") && deck.contains(".temp -40\n") && deck.contains(".param vdd=1.32\n"));
        assert!(deck.contains(".include m.spice\n"));
        assert!(deck.contains(".meas tran q_n2_bd_in_fall integ v(x1.meter_n2_bd_in) from=1n to=11n\n"));
        assert!(deck.contains(".meas tran ic_qa_fall max"));
        assert_eq!(deck.matches(".end\n").count(), 1);
        assert!(deck.ends_with(".end\n"));
        assert!(message(windows(&bench.replace("q_load_rise", "q_lode_rise"))).contains("no measure q_load_rise"));
    }

    // JUDGING

    #[test]
    fn a_single_cut_bd_carrying_0_66_ma_fails() {
        // 2 pF at 1.32 V through N2 into bd on every fall, at 500 Mb/s
        let charge = 2e-12 * 1.32;
        let branches = judged(&[("q_n2_bd_out_fall", charge), ("q_na_bd_in_fall", charge)], false, 500e6).unwrap();
        let n2 = find(&branches, "bd at N2");
        assert_eq!(n2.set_by, "one Via2 cut");
        assert!((n2.current(500e6) - 0.66e-3).abs() < 1e-6, "{}", n2.current(500e6));
        let past: Vec<&str> = past_rating(&branches, 500e6).iter().map(|b| b.name.as_str()).collect();
        assert_eq!(past, ["bd at N2", "bd at Na", "bd, the whole net"]);
    }

    #[test]
    fn the_greater_branch_wins_in_either_order() {
        // unequal charges on bd and bu, the greater first and last
        // four terminals on bd and five on bu, each at 1e-16 C in every other place
        for (bd, bu, first, rest) in [(3e-13, 2e-13, "bd, the whole net", 7e-16), (2e-13, 3e-13, "bu, the whole net", 9e-16)] {
            for reversed in [false, true] {
                let mut branches = judged(&[("q_n2_bd_out_fall", bd), ("q_p1_bu_out_rise", bu)], reversed, 268e6).unwrap();
                assert_eq!(worst(&branches).unwrap().0, first);
                branches.reverse();
                let (name, rate) = worst(&branches).unwrap();
                assert_eq!(name, first);
                assert!(close(rate, 2.0 * 0.2e-3 / (3e-13 + rest)), "{rate}");
            }
        }

        // the whole net carries the greater of what enters and what leaves it
        for (n2, na) in [(3e-13, 2e-13), (2e-13, 3e-13)] {
            let branches = judged(&[("q_n2_bd_out_fall", n2), ("q_na_bd_in_fall", na)], false, 268e6).unwrap();
            assert!(close(find(&branches, "bd, the whole net").charge[0], 3e-13 + 3e-16));
        }
    }

    #[test]
    fn a_wide_output_hands_the_limit_to_a_narrow_supply() {
        // equal charges on every power net; the output and the stage's nets drawn wide with
        // via arrays and VSS left at one cut and Metal1 at its minimum
        let mut wide = String::new();
        for line in ROUTES.lines() {
            let fields: Vec<&str> = line.split_whitespace().collect();
            let widened = match fields.as_slice() {
                [net, layer, width, "-"] if ["Y", "bu", "bd", "eb", "VDD@stage"].contains(net) && *width != "-" => {
                    format!("{net} {layer} 2.00 -")
                }
                [net, layer, "-", _] if ["Y", "bu", "bd", "eb", "VDD@stage"].contains(net) => format!("{net} {layer} - 12"),
                _ => line.to_string(),
            };
            wide.push_str(&widened);
            wide.push('\n');
        }
        let charges = [
            ("q_pin_y_in_rise", 1e-12),
            ("q_pin_y_out_fall", 1e-12),
            ("q_n2_bd_out_fall", 1e-12),
            ("q_p1_bu_out_rise", 1e-12),
            ("q_na_vss_out_fall", 1e-12),
            ("q_p1_vdd_in_rise", 1e-12),
        ];
        let narrow = judge("shbinv_nx1", &inverter(), &log(&charges, false), ROUTES, 268e6).unwrap().0;
        let (first, _) = worst(&narrow).unwrap();
        assert!(first.starts_with("Y"), "{first}");
        let widened = judge("shbinv_nx1", &inverter(), &log(&charges, false), &wide, 268e6).unwrap().0;
        let (first, rate) = worst(&widened).unwrap();
        assert_eq!(first, "VSS, the stage's terminals together");
        assert_eq!(find(&widened, "VSS, the stage's terminals together").set_by, "Metal1 0.21 um");
        assert!(rate < 0.9 * worst(&widened.iter().filter(|b| b.net != "VSS").cloned().collect::<Vec<_>>()).unwrap().1);
    }

    #[test]
    fn just_past_a_rating_fails_and_just_under_passes() {
        // 1 pC a cycle through one Via2 cut (0.2 mA) reaches it at 400 Mb/s
        let changes = [("q_n2_bd_out_fall", 1e-12 - 3e-16)];
        for (rate, within) in [(0.999 * 400e6, true), (1.001 * 400e6, false)] {
            let branches = judged(&changes, false, rate).unwrap();
            let n2 = find(&branches, "bd at N2");
            assert!(close(n2.cycle(), 1e-12));
            assert_eq!(n2.within(rate), within, "{rate}");
        }
    }

    #[test]
    fn the_pull_up_current_is_c_v_f() {
        // 0.5 pF at 1.32 V through Pb into Y on the rise only, at 268 Mb/s:
        // 134 MHz of cycles, so 0.66 pC x 134 MHz = 88.44 uA
        let (c, v, rate) = (0.5e-12, 1.32, 268e6);
        let branches = judged(&[("q_pb_y_out_rise", c * v - 1e-16)], false, rate).unwrap();
        let pb = find(&branches, "Y at Pb");
        assert!(close(pb.charge[1], c * v), "{:?}", pb.charge);
        assert!(close(pb.charge[0], 2e-16), "{:?}", pb.charge);
        let hand = 88.44e-6 + 2e-16 * 134e6;
        assert!((pb.current(rate) - hand).abs() < 1e-3 * hand, "{} against {hand}", pb.current(rate));
    }

    #[test]
    fn the_supplies_sum_the_stage_alone() {
        let branches = judged(&[("q_p1_vdd_in_rise", 7e-13), ("q_qb_vdd_in_rise", 1.5e-13)], false, 268e6).unwrap();
        let stage = find(&branches, "VDD, the stage's terminals together");
        assert!(close(stage.charge[1], 7e-13 + 1.5e-13 + 1e-16));
        assert_eq!(stage.set_by, "Metal1 0.21 um");
    }

    #[test]
    fn a_missing_or_garbled_measure_fails() {
        let text = log(&[], false);
        let without = text.lines().filter(|l| !l.starts_with("q_n3_bu_in_rise")).collect::<Vec<_>>().join("\n");
        assert!(message(judge("shbinv_nx1", &inverter(), &without, ROUTES, 268e6)).contains("missing: q_n3_bu_in_rise"));
        let line = format!("{:<20}=  1e-16", "q_n3_bu_in_rise");
        let garbled = text.replacen(&line, &line.replace("1e-16", "1e-1G"), 1);
        assert_ne!(garbled, text);
        assert!(message(judge("shbinv_nx1", &inverter(), &garbled, ROUTES, 268e6)).contains("q_n3_bu_in_rise is garbled"));
        let misspelt = text.replace("\n\nTotal", "\nq_n3_bu_in_ris       =  1e-16\n\nTotal");
        assert!(message(judge("shbinv_nx1", &inverter(), &misspelt, ROUTES, 268e6)).contains("names no terminal"));
        assert!(message(judged(&[("q_n2_bd_in_fall", -1e-15)], false, 268e6)).contains("not a charge"));
        let aborted = format!("{}{text}", include_str!("../tests/cases/spice/aborted.txt"));
        assert!(message(judge("shbinv_nx1", &inverter(), &aborted, ROUTES, 268e6)).contains("an abort"));
        assert!(message(judge("shbinv_nx1", &inverter(), "", ROUTES, 268e6)).contains("missing"));
    }

    #[test]
    fn an_output_meter_that_disagrees_with_the_load_fails() {
        let changes = [("q_load_rise", 5e-13), ("q_pin_y_in_rise", 6.6e-13)];
        assert!(message(judged(&changes, false, 268e6)).contains("the load takes 0.5000 pC"));
    }

    #[test]
    fn a_missing_or_garbled_report_fails() {
        let text = log(&[], false);
        let without_bd: String = ROUTES.lines().filter(|l| !l.starts_with("bd ")).map(|l| format!("{l}\n")).collect();
        assert!(message(judge("shbinv_nx1", &inverter(), &text, &without_bd, 268e6)).contains("no wiring of bd"));
        let garbled = ROUTES.replacen("bd Via2 - 1", "bd Via2 - one", 1);
        assert_ne!(garbled, ROUTES);
        assert!(message(judge("shbinv_nx1", &inverter(), &text, &garbled, 268e6)).contains("not a cut count"));
        assert!(message(judge("shbinv_nx1", &inverter(), &text, "", 268e6)).contains("route report"));
        let paths = Paths {
            netlist: PathBuf::from("build/tests/current/none.spice"),
            bench: PathBuf::from("benches/soa_shbinv_nx1.sp"),
            routes: PathBuf::from("build/tests/current/none.route.txt"),
            out: PathBuf::from("build/tests/current"),
            log: Some(PathBuf::from("build/tests/current/none.log")),
        };
        assert!(message(command("shbinv_nx1", &paths, 268e6)).contains("cannot read"));
    }

    #[test]
    fn minimum_wiring_is_one_cut_and_the_least_width() {
        let rows = [
            Row { layer: Layer::Metal1, least: Least::Width(500) },
            Row { layer: Layer::Via1, least: Least::Cuts(3) },
            Row { layer: Layer::Metal2, least: Least::Width(800) },
        ];
        assert_eq!(wiring::net_limit_ma(&minimum_rows(&rows)).unwrap(), (0.18, "Metal1 0.16 um".to_string()));
        assert_eq!(wiring::net_limit_ma(&minimum_rows(&rows[1..])).unwrap(), (0.2, "one Via1 cut".to_string()));
    }

    // THE RATE

    const SHEET: &str = "\
| Cell | Corner | VOH (V) | Max rate (Mb/s) | Set by |
|---|---|---|---|---|
| shbinv_nx1 | typ | 1.2001 | 300 | PRBS7 |
| shbinv_nx1 | fast | 1.3201 | 268 | current in VDD |
| shbtri_nx1 | fast | 1.3202 | 259 | current in VDD |
";

    #[test]
    fn the_rate_comes_from_the_datasheets_fast_row() {
        assert_eq!(datasheet_rate(SHEET, "shbinv_nx1").unwrap(), 268e6);
        assert_eq!(datasheet_rate(SHEET, "shbtri_nx1").unwrap(), 259e6);
        assert!(message(datasheet_rate(SHEET, "shodfr_bt")).contains("no row of shodfr_bt"));
        let garbled = SHEET.replace("| 268 |", "| 2b8 |");
        assert!(message(datasheet_rate(&garbled, "shbinv_nx1")).contains("\"2b8\""));
        let twice = format!("{SHEET}| shbinv_nx1 | fast | 1.3201 | 270 | PRBS7 |\n");
        assert!(message(datasheet_rate(&twice, "shbinv_nx1")).contains("not one positive number"));
        assert!(datasheet_rate("# Datasheet\n", "shbinv_nx1").is_err());

        // a second table with its own columns, and a row past a table's end
        let registered = "| Cell | Corner | Max rate (Mb/s) | Set by |\n|---|---|---|---|\n| shodfr_bt | fast | 201 | current in PAD |\n";
        let both = format!("{SHEET}\n{registered}");
        assert_eq!(datasheet_rate(&both, "shodfr_bt").unwrap(), 201e6);
        assert_eq!(datasheet_rate(&both, "shbinv_nx1").unwrap(), 268e6);
        let short = format!("{SHEET}\n| Cell | Corner | Set by |\n|---|---|---|\n| shodfr_bt | fast | current in PAD |\n");
        assert!(message(datasheet_rate(&short, "shodfr_bt")).contains("no column"));
        let loose = format!("{SHEET}\n| Cell | Corner | Max rate (Mb/s) |\n|---|---|---|\n\n| shodfr_bt | fast | 201 |\n");
        assert!(message(datasheet_rate(&loose, "shodfr_bt")).contains("no row of shodfr_bt"));

        // the committed datasheet, which make check-current reads
        let committed = include_str!("../doc/datasheet.md");
        for cell in ["shbinv_nx1", "shbtri_nx1"] {
            assert!(datasheet_rate(committed, cell).unwrap() > 0.0, "{cell}");
        }
        assert_eq!(rate_from("268").unwrap(), 268e6);
        for text in ["0", "-1", "fast", "inf", ""] {
            assert!(rate_from(text).is_err(), "{text}");
        }
    }
}
