use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use liberty_db::{DefaultCtx, Library};

use crate::char::{self, Cell, Form, Key, Kind, Plan, Results, LOAD_SHARES, SLEWS_NS};
use crate::flop::{self, Check, CONSTRAINT_SLEWS};

// UNITS
// ns, pF, V, pJ for internal energy, pW for leakage

const NS: f64 = 1e9;
const PF: f64 = 1e12;
const PJ: f64 = 1e12;
const PW: f64 = 1e12;

// GROUP TREE
// Built here, then parsed by liberty-db, which checks every attribute
// against the Liberty reference and formats the file.

#[derive(Clone, Debug)]
enum Line {
    Simple(String, String),
    Complex(String, Vec<String>),
}

#[derive(Clone, Debug)]
struct Group {
    kind: String,
    name: String,
    lines: Vec<Line>,
    groups: Vec<Group>,
}

impl Group {
    fn new(kind: &str, name: &str) -> Group {
        Group { kind: kind.into(), name: name.into(), lines: vec![], groups: vec![] }
    }

    fn simple(&mut self, key: &str, value: impl ToString) -> &mut Self {
        self.lines.push(Line::Simple(key.into(), value.to_string()));
        self
    }

    fn quoted(&mut self, key: &str, value: &str) -> &mut Self {
        self.simple(key, format!("\"{value}\""))
    }

    fn complex(&mut self, key: &str, values: Vec<String>) -> &mut Self {
        self.lines.push(Line::Complex(key.into(), values));
        self
    }

    fn render(&self, out: &mut String, depth: usize) {
        let pad = "  ".repeat(depth);
        writeln!(out, "{pad}{} ({}) {{", self.kind, self.name).unwrap();
        for line in &self.lines {
            match line {
                Line::Simple(key, value) => writeln!(out, "{pad}  {key} : {value};").unwrap(),
                Line::Complex(key, values) => writeln!(out, "{pad}  {key} ({});", values.join(", ")).unwrap(),
            }
        }
        for group in &self.groups {
            group.render(out, depth + 1);
        }
        writeln!(out, "{pad}}}").unwrap();
    }
}

fn number(value: f64) -> String {
    let text = format!("{:.6}", value);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".into() } else { text.into() }
}

// liberty-db reads NaN and inf as numbers, so a garbled figure stops here
fn finite(value: f64, what: &str) -> Result<f64> {
    if !value.is_finite() {
        bail!("{what} holds {value}, not a number");
    }
    Ok(value)
}

fn row(values: &[f64]) -> String {
    format!("\"{}\"", values.iter().map(|v| number(*v)).collect::<Vec<_>>().join(", "))
}

// AREA
// from the cell's LEF, which the liberty check compares with

pub fn area(lef: &Path) -> Result<f64> {
    let library = lef21::LefLibrary::open(lef).map_err(|error| anyhow!("cannot read {}: {error:?}", lef.display()))?;
    let found = library.macros.first().ok_or_else(|| anyhow!("{} holds no macro", lef.display()))?;
    let (width, height) = found.size.as_ref().ok_or_else(|| anyhow!("{} gives no SIZE", lef.display()))?;
    let width: f64 = width.to_string().parse()?;
    let height: f64 = height.to_string().parse()?;
    if width <= 0.0 || height <= 0.0 {
        bail!("{}: SIZE {width} BY {height} is not an area", lef.display());
    }
    Ok(width * height)
}

// LIBRARY

fn template_name(kind: &str, cell: &Cell) -> String {
    format!("{kind}_3x4_{}ff", (cell.rated_load * 1e15).round())
}

fn load_index(cell: &Cell) -> Vec<String> {
    vec![row(&cell.loads().iter().map(|c| c * PF).collect::<Vec<_>>())]
}

fn slew_index() -> Vec<String> {
    vec![row(&SLEWS_NS)]
}

fn constraint_index() -> Vec<String> {
    vec![row(&CONSTRAINT_SLEWS.map(|k| SLEWS_NS[k]))]
}

const CONSTRAINT_TEMPLATE: &str = "constraint_2x2";
const WIDTH_TEMPLATE: &str = "width_2";

fn header(plan: &Plan) -> Group {
    let corner = &plan.corner;
    let family = match plan.cells.first() {
        Some(cell) => char::family(cell).unwrap_or(char::LIBRARY),
        None => char::LIBRARY,
    };
    let name = char::family_name(family, corner);
    let mut library = Group::new("library", &name);
    library
        .simple("delay_model", "table_lookup")
        .quoted("time_unit", "1ns")
        .quoted("voltage_unit", "1V")
        .quoted("current_unit", "1uA")
        .quoted("leakage_power_unit", "1pW")
        .quoted("pulling_resistance_unit", "1kohm")
        .complex("capacitive_load_unit", vec!["1".into(), "pf".into()])
        .simple("nom_process", 1)
        .simple("nom_temperature", number(corner.temp))
        .simple("nom_voltage", number(corner.vdd))
        .complex("voltage_map", vec!["VDD".into(), number(corner.vdd)])
        .complex("voltage_map", vec!["VSS".into(), "0".into()])
        .simple("input_threshold_pct_rise", 50)
        .simple("input_threshold_pct_fall", 50)
        .simple("output_threshold_pct_rise", 50)
        .simple("output_threshold_pct_fall", 50)
        .simple("slew_lower_threshold_pct_rise", 20)
        .simple("slew_lower_threshold_pct_fall", 20)
        .simple("slew_upper_threshold_pct_rise", 80)
        .simple("slew_upper_threshold_pct_fall", 80)
        .simple("slew_derate_from_library", 1)
        .simple("default_max_transition", number(SLEWS_NS[2]))
        .simple("default_operating_conditions", &name);
    let mut conditions = Group::new("operating_conditions", &name);
    conditions.simple("process", 1).simple("temperature", number(corner.temp)).simple("voltage", number(corner.vdd));
    library.groups.push(conditions);

    let mut done = vec![];
    for cell in &plan.cells {
        let delay = template_name("delay", cell);
        if done.contains(&delay) {
            continue;
        }
        done.push(delay.clone());
        let mut table = Group::new("lu_table_template", &delay);
        table
            .simple("variable_1", "input_net_transition")
            .simple("variable_2", "total_output_net_capacitance")
            .complex("index_1", slew_index())
            .complex("index_2", load_index(cell));
        library.groups.push(table);
        let mut power = Group::new("power_lut_template", &template_name("energy", cell));
        power
            .simple("variable_1", "input_transition_time")
            .simple("variable_2", "total_output_net_capacitance")
            .complex("index_1", slew_index())
            .complex("index_2", load_index(cell));
        library.groups.push(power);
    }
    if plan.cells.iter().any(|cell| cell.form == Form::FlipFlop) {
        let mut table = Group::new("lu_table_template", CONSTRAINT_TEMPLATE);
        table
            .simple("variable_1", "constrained_pin_transition")
            .simple("variable_2", "related_pin_transition")
            .complex("index_1", constraint_index())
            .complex("index_2", constraint_index());
        library.groups.push(table);
        let mut width = Group::new("lu_table_template", WIDTH_TEMPLATE);
        width.simple("variable_1", "related_pin_transition").complex("index_1", constraint_index());
        library.groups.push(width);
    }
    library
}

// one table over slew (rows) and load (columns)
fn table(kind: &str, template: &str, cell: &Cell, value: impl Fn(usize, usize) -> Result<f64>) -> Result<Group> {
    let mut group = Group::new(kind, template);
    group.complex("index_1", slew_index()).complex("index_2", load_index(cell));
    let mut rows = vec![];
    for slew in 0..SLEWS_NS.len() {
        let mut values = vec![];
        for load in 0..LOAD_SHARES.len() {
            values.push(finite(value(slew, load)?, kind)?);
        }
        rows.push(row(&values));
    }
    group.complex("values", rows);
    Ok(group)
}

fn timing(cell: &Cell, results: &Results, related: &str, kind: Kind) -> Result<Group> {
    let (sense, type_) = match kind {
        Kind::Combinational => (Some("negative_unate"), "combinational"),
        Kind::Enable => (Some("negative_unate"), "three_state_enable"),
        Kind::Disable => (Some("positive_unate"), "three_state_disable"),
        Kind::Clock => (None, "rising_edge"),
        Kind::Clear => (Some("positive_unate"), "clear"),
    };
    let mut group = Group::new("timing", "");
    group.quoted("related_pin", related);
    if let Some(sense) = sense {
        group.simple("timing_sense", sense);
    }
    group.simple("timing_type", type_);
    let template = template_name("delay", cell);
    let edges: &[bool] = if kind == Kind::Clear { &[false] } else { &[true, false] };
    for &rising in edges {
        let edge = if rising { "rise" } else { "fall" };
        let figure = |slew, load| -> Result<&char::Edge> { char::edge(results, &(kind, rising, slew, load)) };
        group.groups.push(table(&format!("cell_{edge}"), &template, cell, |s, l| Ok(figure(s, l)?.delay * NS))?);
        group.groups.push(table(&format!("{edge}_transition"), &template, cell, |s, l| Ok(figure(s, l)?.slew * NS))?);
    }
    Ok(group)
}

// internal energy per edge: the supply's, less the load's CV2 where the
// supply charges it
fn internal_power(cell: &Cell, results: &Results, related: &str, kind: Kind, vdd: f64) -> Result<Group> {
    let mut group = Group::new("internal_power", "");
    group.quoted("related_pin", related);
    let template = template_name("energy", cell);
    let loads = cell.loads();
    for rising in [true, false] {
        let edge = if rising { "rise" } else { "fall" };
        group.groups.push(table(&format!("{edge}_power"), &template, cell, |s, l| {
            let key: Key = (kind, rising, s, l);
            let supply = char::energy(results, &key)?;
            let load = if rising { loads[l] * vdd * vdd } else { 0.0 };
            Ok((supply - load) * PJ)
        })?);
    }
    Ok(group)
}

fn pin_capacitance(group: &mut Group, rise: f64, fall: f64) {
    group
        .simple("capacitance", number((rise + fall) / 2.0 * PF))
        .simple("rise_capacitance", number(rise * PF))
        .simple("fall_capacitance", number(fall * PF));
}

// one constraint table over the constrained pin's slew (rows) and the
// related pin's (columns), or over the pulsed pin's slew alone
fn constraint_table(kind: &str, results: &Results, check: Check, rising: bool) -> Result<Group> {
    let mut values = vec![];
    let mut group = if check.pulse() {
        let mut group = Group::new(kind, WIDTH_TEMPLATE);
        group.complex("index_1", constraint_index());
        let mut entries = vec![];
        for k in CONSTRAINT_SLEWS {
            entries.push(finite(flop::constraint(results, check, rising, k, k)? * NS, kind)?);
        }
        values.push(row(&entries));
        group
    } else {
        let mut group = Group::new(kind, CONSTRAINT_TEMPLATE);
        group.complex("index_1", constraint_index()).complex("index_2", constraint_index());
        for constrained in CONSTRAINT_SLEWS {
            let mut entries = vec![];
            for related in CONSTRAINT_SLEWS {
                entries.push(finite(flop::constraint(results, check, rising, constrained, related)? * NS, kind)?);
            }
            values.push(row(&entries));
        }
        group
    };
    group.complex("values", values);
    Ok(group)
}

fn constraint_timing(related: &str, type_: &str, results: &Results, check: Check, edges: &[bool]) -> Result<Group> {
    let mut group = Group::new("timing", "");
    group.quoted("related_pin", related).simple("timing_type", type_);
    for &rising in edges {
        let kind = if rising { "rise_constraint" } else { "fall_constraint" };
        group.groups.push(constraint_table(kind, results, check, rising)?);
    }
    Ok(group)
}

fn input_pin(pin: &str, results: &Results) -> Result<Group> {
    let rise = *results.capacitance.get(&(pin.to_string(), true)).ok_or_else(|| anyhow!("no rising capacitance of {pin}"))?;
    let fall = *results.capacitance.get(&(pin.to_string(), false)).ok_or_else(|| anyhow!("no falling capacitance of {pin}"))?;
    let mut input = Group::new("pin", pin);
    input
        .simple("direction", "input")
        .simple("related_power_pin", "VDD")
        .simple("related_ground_pin", "VSS")
        .simple("max_transition", number(SLEWS_NS[2]));
    pin_capacitance(&mut input, rise, fall);
    Ok(input)
}

fn power_pins(group: &mut Group) {
    for pg in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
        let mut pin = Group::new("pg_pin", pg.0);
        pin.simple("pg_type", pg.1).simple("voltage_name", pg.0);
        group.groups.push(pin);
    }
}

fn flip_flop_group(cell: &Cell, results: &Results, area: f64, vdd: f64) -> Result<Group> {
    let mut group = Group::new("cell", cell.name);
    group.simple("area", number(area));
    let mean = results.leakage.iter().map(|(_, watts)| watts).sum::<f64>() / results.leakage.len() as f64;
    group.simple("cell_leakage_power", number(mean * PW));
    power_pins(&mut group);
    for (state, watts) in &results.leakage {
        let mut leakage = Group::new("leakage_power", "");
        leakage.quoted("when", &state.when()).simple("value", number(watts * PW)).simple("related_pg_pin", "VDD");
        group.groups.push(leakage);
    }
    let mut ff = Group::new("ff", "\"IQ\", \"IQN\"");
    ff.quoted("next_state", "D").quoted("clocked_on", "CLK").quoted("clear", "!RESET_B");
    group.groups.push(ff);

    let mut d = input_pin("D", results)?;
    d.groups.push(constraint_timing("CLK", "setup_rising", results, Check::Setup, &[true, false])?);
    d.groups.push(constraint_timing("CLK", "hold_rising", results, Check::Hold, &[true, false])?);
    group.groups.push(d);

    let mut clock = input_pin("CLK", results)?;
    clock.simple("clock", "true");
    clock.groups.push(constraint_timing("CLK", "min_pulse_width", results, Check::ClockHigh, &[true])?);
    let low = constraint_timing("CLK", "min_pulse_width", results, Check::ClockLow, &[false])?;
    clock.groups.last_mut().unwrap().groups.extend(low.groups);
    group.groups.push(clock);

    let mut reset = input_pin("RESET_B", results)?;
    reset.groups.push(constraint_timing("CLK", "recovery_rising", results, Check::Recovery, &[true])?);
    reset.groups.push(constraint_timing("CLK", "removal_rising", results, Check::Removal, &[true])?);
    reset.groups.push(constraint_timing("RESET_B", "min_pulse_width", results, Check::ResetLow, &[false])?);
    group.groups.push(reset);

    let mut output = Group::new("pin", cell.output());
    output
        .simple("direction", "output")
        .quoted("function", "IQ")
        .simple("related_power_pin", "VDD")
        .simple("related_ground_pin", "VSS")
        .simple("max_capacitance", number(cell.rated_load * PF));
    output.groups.push(timing(cell, results, "CLK", Kind::Clock)?);
    output.groups.push(timing(cell, results, "RESET_B", Kind::Clear)?);
    output.groups.push(internal_power(cell, results, "CLK", Kind::Clock, vdd)?);
    group.groups.push(output);
    Ok(group)
}

fn cell_group(cell: &Cell, results: &Results, area: f64, vdd: f64) -> Result<Group> {
    if cell.form == Form::FlipFlop {
        return flip_flop_group(cell, results, area, vdd);
    }
    let mut group = Group::new("cell", cell.name);
    group.simple("area", number(area));

    // leakage: the larger of Y's two rails in Z
    let mut states: BTreeMap<String, f64> = BTreeMap::new();
    for (state, watts) in &results.leakage {
        let entry = states.entry(state.when()).or_insert(0.0);
        *entry = entry.max(*watts);
    }
    let mean = states.values().sum::<f64>() / states.len() as f64;
    group.simple("cell_leakage_power", number(mean * PW));
    for pg in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
        let mut pin = Group::new("pg_pin", pg.0);
        pin.simple("pg_type", pg.1).simple("voltage_name", pg.0);
        group.groups.push(pin);
    }
    for (when, watts) in &states {
        let mut leakage = Group::new("leakage_power", "");
        leakage.quoted("when", when).simple("value", number(watts * PW)).simple("related_pg_pin", "VDD");
        group.groups.push(leakage);
    }

    for pin in cell.inputs() {
        let rise = *results.capacitance.get(&(pin.to_string(), true)).ok_or_else(|| anyhow!("no rising capacitance of {pin}"))?;
        let fall = *results.capacitance.get(&(pin.to_string(), false)).ok_or_else(|| anyhow!("no falling capacitance of {pin}"))?;
        let mut input = Group::new("pin", pin);
        input
            .simple("direction", "input")
            .simple("related_power_pin", "VDD")
            .simple("related_ground_pin", "VSS")
            .simple("max_transition", number(SLEWS_NS[2]));
        pin_capacitance(&mut input, rise, fall);
        group.groups.push(input);
    }

    let mut output = Group::new("pin", "Y");
    output
        .simple("direction", "output")
        .quoted("function", "!A")
        .simple("related_power_pin", "VDD")
        .simple("related_ground_pin", "VSS")
        .simple("max_capacitance", number(cell.rated_load * PF));
    if cell.form == Form::ThreeState {
        let (rise, fall) = results.z_capacitance.ok_or_else(|| anyhow!("no capacitance of Y in Z"))?;
        output.quoted("three_state", "TE_B");
        pin_capacitance(&mut output, rise, fall);
    }
    output.groups.push(timing(cell, results, "A", Kind::Combinational)?);
    if cell.form == Form::ThreeState {
        output.groups.push(timing(cell, results, "TE_B", Kind::Enable)?);
        output.groups.push(timing(cell, results, "TE_B", Kind::Disable)?);
    }
    output.groups.push(internal_power(cell, results, "A", Kind::Combinational, vdd)?);
    if cell.form == Form::ThreeState {
        output.groups.push(internal_power(cell, results, "TE_B", Kind::Enable, vdd)?);
    }
    group.groups.push(output);
    Ok(group)
}

pub fn write(plan: &Plan, results: &BTreeMap<&'static str, Results>, areas: &BTreeMap<&'static str, f64>) -> Result<String> {
    let mut library = header(plan);
    for cell in &plan.cells {
        let found = results.get(cell.name).ok_or_else(|| anyhow!("no results for {}", cell.name))?;
        let area = *areas.get(cell.name).ok_or_else(|| anyhow!("no area for {}", cell.name))?;
        library.groups.push(cell_group(cell, found, area, plan.corner.vdd).with_context(|| format!("Liberty of {}", cell.name))?);
    }
    let mut text = String::new();
    library.render(&mut text, 0);
    let corner = &plan.corner;
    format(&text, &format!("{}, {:.2} V, {} C", corner.name, corner.vdd, corner.temp))
}

// parsed, formatted, and read back once more
pub fn format(text: &str, corner: &str) -> Result<String> {
    let mut library = Library::<DefaultCtx>::parse_lib(text, None).map_err(|error| anyhow!("liberty-db refused the library: {error:?}"))?;
    *library.comments_this_entry().or_default() =
        format!("Generated by shoreflop char from ngspice runs on the extracted cells at {corner}.\nEdit the generator, not this file.");
    let formatted = library.to_string();
    Library::<DefaultCtx>::parse_lib(&formatted, None).map_err(|error| anyhow!("liberty-db cannot read back what it wrote: {error:?}"))?;
    Ok(formatted)
}

// READING
// One delay at a grid point, for the Verilog specify block

pub fn read(path: &Path) -> Result<Library<DefaultCtx>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    Library::<DefaultCtx>::parse_lib(&text, None).map_err(|error| anyhow!("{}: not a Liberty library: {error:?}", path.display()))
}

// (rise, fall) of the table pair cell_rise and cell_fall of one timing group,
// at one slew and load of the index
fn grid_value(found: &liberty_db::timing::items::TimingTableLookUp<DefaultCtx>, slew: f64, load: f64) -> Result<f64> {
    let row = found.index_1.iter().position(|v| (v - slew).abs() < 1e-9).ok_or_else(|| anyhow!("slew {slew} is not in the index"))?;
    let column = found.index_2.iter().position(|v| (v - load).abs() < 1e-9).ok_or_else(|| anyhow!("load {load} is not in the index"))?;
    found
        .values
        .get(row * found.index_2.len() + column)
        .copied()
        .ok_or_else(|| anyhow!("the table has too few values"))
}

// Verilog specify delays from one grid point of a library: 0.15 ns input
// slew into the rated load
pub const SPECIFY_SLEW_NS: f64 = 0.15;

pub fn specify(library: &Library<DefaultCtx>, cell_name: &str) -> Result<String> {
    let cell = library.cell.iter().find(|c| c.name == cell_name).ok_or_else(|| anyhow!("the library has no cell {cell_name}"))?;
    if !cell.ff.is_empty() {
        return flip_flop_specify(cell, cell_name);
    }
    let output = cell.pin.iter().find(|p| p.name.to_string() == "Y").ok_or_else(|| anyhow!("{cell_name} has no pin Y"))?;
    let load = output.max_capacitance.ok_or_else(|| anyhow!("{cell_name}/Y has no max_capacitance"))?;
    let mut arcs: BTreeMap<(String, String), (f64, f64)> = BTreeMap::new();
    for timing in output.timing.iter() {
        let related = timing.related_pin.to_string();
        let kind = timing.timing_type.map(|t| t.to_string()).unwrap_or_else(|| "combinational".into());
        let rise = timing.cell_rise.as_ref().ok_or_else(|| anyhow!("{cell_name}: {related} {kind} has no cell_rise"))?;
        let fall = timing.cell_fall.as_ref().ok_or_else(|| anyhow!("{cell_name}: {related} {kind} has no cell_fall"))?;
        let pair = (grid_value(rise, SPECIFY_SLEW_NS, load)?, grid_value(fall, SPECIFY_SLEW_NS, load)?);
        arcs.insert((related, kind), pair);
    }
    let get = |related: &str, kind: &str| -> Result<(f64, f64)> {
        arcs.get(&(related.to_string(), kind.to_string())).copied().ok_or_else(|| anyhow!("{cell_name} has no {kind} arc from {related}"))
    };
    let mut out = String::new();
    writeln!(out, "\tspecify").unwrap();
    let (rise, fall) = get("A", "combinational")?;
    writeln!(out, "\t\t(A => Y) = ({}, {});", delay(rise), delay(fall)).unwrap();
    if arcs.keys().any(|(related, _)| related == "TE_B") {
        // 01, 10, 0z, z1, 1z, z0
        let (enable_rise, enable_fall) = get("TE_B", "three_state_enable")?;
        let (disable_rise, disable_fall) = get("TE_B", "three_state_disable")?;
        let six = [enable_rise, enable_fall, disable_rise, enable_rise, disable_fall, enable_fall];
        let words: Vec<String> = six.iter().map(|v| delay(*v)).collect();
        writeln!(out, "\t\t(TE_B => Y) = ({});", words.join(", ")).unwrap();
    }
    writeln!(out, "\tendspecify").unwrap();
    Ok(out)
}

// A flip-flop's limits come from their tables at the quick slew on both pins.
pub const SPECIFY_CONSTRAINT_SLEW_NS: f64 = 0.05;

fn table_value(found: &liberty_db::timing::items::TimingTableLookUp<DefaultCtx>, first: f64, second: Option<f64>) -> Result<f64> {
    let row = found.index_1.iter().position(|v| (v - first).abs() < 1e-9).ok_or_else(|| anyhow!("slew {first} is not in the index"))?;
    let index = match second {
        None => row,
        Some(second) => {
            let column = found.index_2.iter().position(|v| (v - second).abs() < 1e-9).ok_or_else(|| anyhow!("{second} is not in the second index"))?;
            row * found.index_2.len() + column
        }
    };
    found.values.get(index).copied().ok_or_else(|| anyhow!("the table has too few values"))
}

fn timing_group<'a>(pin: &'a liberty_db::Pin<DefaultCtx>, related: &str, kind: &str, cell_name: &str) -> Result<&'a liberty_db::Timing<DefaultCtx>> {
    pin.timing
        .iter()
        .find(|t| t.related_pin.to_string() == related && t.timing_type.map(|k| k.to_string()).as_deref() == Some(kind))
        .ok_or_else(|| anyhow!("{cell_name}/{} has no {kind} timing from {related}", pin.name))
}

fn need_table<'a>(
    table: &'a Option<liberty_db::timing::items::TimingTableLookUp<DefaultCtx>>,
    what: &str,
    cell_name: &str,
) -> Result<&'a liberty_db::timing::items::TimingTableLookUp<DefaultCtx>> {
    table.as_ref().ok_or_else(|| anyhow!("{cell_name}: no {what}"))
}

fn flip_flop_specify(cell: &liberty_db::Cell<DefaultCtx>, cell_name: &str) -> Result<String> {
    let pin = |name: &str| cell.pin.iter().find(|p| p.name.to_string() == name).ok_or_else(|| anyhow!("{cell_name} has no pin {name}"));
    let outputs: Vec<_> = cell.pin.iter().filter(|p| p.direction.map(|d| d.to_string()).as_deref() == Some("output")).collect();
    let [output] = outputs.as_slice() else {
        bail!("{cell_name} has {} output pins, not one", outputs.len());
    };
    let name = output.name.to_string();
    let load = output.max_capacitance.ok_or_else(|| anyhow!("{cell_name}/{name} has no max_capacitance"))?;
    let group = |pin, related, kind| timing_group(pin, related, kind, cell_name);
    let need = |table, what| need_table(table, what, cell_name);
    let quick = SPECIFY_CONSTRAINT_SLEW_NS;

    let clock = group(output, "CLK", "rising_edge")?;
    let rise = table_value(need(&clock.cell_rise, "cell_rise from CLK")?, SPECIFY_SLEW_NS, Some(load))?;
    let fall = table_value(need(&clock.cell_fall, "cell_fall from CLK")?, SPECIFY_SLEW_NS, Some(load))?;
    let clear = group(output, "RESET_B", "clear")?;
    let cleared = table_value(need(&clear.cell_fall, "cell_fall from RESET_B")?, SPECIFY_SLEW_NS, Some(load))?;

    let data = pin("D")?;
    let limit = |pin, related, kind, rising: bool| -> Result<f64> {
        let found = group(pin, related, kind)?;
        let table = if rising { &found.rise_constraint } else { &found.fall_constraint };
        let two = table.as_ref().map(|t| !t.index_2.is_empty()).unwrap_or(false);
        table_value(need(table, kind)?, quick, two.then_some(quick))
    };
    let (setup_rise, setup_fall) = (limit(data, "CLK", "setup_rising", true)?, limit(data, "CLK", "setup_rising", false)?);
    let (hold_rise, hold_fall) = (limit(data, "CLK", "hold_rising", true)?, limit(data, "CLK", "hold_rising", false)?);
    let reset = pin("RESET_B")?;
    let recovery = limit(reset, "CLK", "recovery_rising", true)?;
    let removal = limit(reset, "CLK", "removal_rising", true)?;
    let reset_low = limit(reset, "RESET_B", "min_pulse_width", false)?;
    let clock_pin = pin("CLK")?;
    let (high, low) = (limit(clock_pin, "CLK", "min_pulse_width", true)?, limit(clock_pin, "CLK", "min_pulse_width", false)?);

    let mut out = String::new();
    writeln!(out, "\tspecify").unwrap();
    writeln!(out, "\t\t(posedge CLK => ({name} +: D)) = ({}, {});", delay(rise), delay(fall)).unwrap();
    writeln!(out, "\t\t(negedge RESET_B => ({name} +: 1'b0)) = {};", delay(cleared)).unwrap();
    writeln!(out, "\t\t$setuphold (posedge CLK, posedge D, {}, {});", delay(setup_rise), delay(hold_rise)).unwrap();
    writeln!(out, "\t\t$setuphold (posedge CLK, negedge D, {}, {});", delay(setup_fall), delay(hold_fall)).unwrap();
    writeln!(out, "\t\t$recrem (posedge RESET_B, posedge CLK, {}, {});", delay(recovery), delay(removal)).unwrap();
    writeln!(out, "\t\t$width (posedge CLK, {});", delay(high)).unwrap();
    writeln!(out, "\t\t$width (negedge CLK, {});", delay(low)).unwrap();
    writeln!(out, "\t\t$width (negedge RESET_B, {});", delay(reset_low)).unwrap();
    writeln!(out, "\tendspecify").unwrap();
    Ok(out)
}

// DATASHEET FIGURES
// A registered cell's figures at the specify points: clock-to-output into the
// rated load at 0.15 ns, the limits at the quick slew on both pins. ns.

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FlopFigures {
    pub load_pf: f64,
    pub clock_rise: f64,
    pub clock_fall: f64,
    pub clear: f64,
    pub setup: [f64; 2], // D rising, falling
    pub hold: [f64; 2],
    pub recovery: f64,
    pub removal: f64,
    pub clock_high: f64,
    pub clock_low: f64,
    pub reset_low: f64,
}

// every registered cell of a library, by name
pub type FlopFiguresOf = BTreeMap<String, FlopFigures>;

pub fn registered_figures(library: &Library<DefaultCtx>) -> Result<FlopFiguresOf> {
    let mut out = BTreeMap::new();
    for cell in library.cell.iter() {
        let clocked = cell.pin.iter().any(|p| p.timing.iter().any(|t| t.timing_type.map(|k| k.to_string()).as_deref() == Some("rising_edge")));
        if clocked {
            out.insert(cell.name.to_string(), flop_figures(library, &cell.name)?);
        }
    }
    Ok(out)
}

pub fn flop_figures(library: &Library<DefaultCtx>, cell_name: &str) -> Result<FlopFigures> {
    let cell = library.cell.iter().find(|c| c.name == cell_name).ok_or_else(|| anyhow!("the library has no cell {cell_name}"))?;
    let pin = |name: &str| cell.pin.iter().find(|p| p.name.to_string() == name).ok_or_else(|| anyhow!("{cell_name} has no pin {name}"));
    let outputs: Vec<_> = cell.pin.iter().filter(|p| p.direction == Some(liberty_db::pin::Direction::Output)).collect();
    let [output] = outputs.as_slice() else { bail!("{cell_name} has {} output pins, not one", outputs.len()) };
    let load = output.max_capacitance.ok_or_else(|| anyhow!("{cell_name}/{} has no max_capacitance", output.name))?;
    let group = |pin, related, kind| timing_group(pin, related, kind, cell_name);
    let need = |table, what| need_table(table, what, cell_name);
    let quick = SPECIFY_CONSTRAINT_SLEW_NS;

    let clock = group(output, "CLK", "rising_edge")?;
    let clear = group(output, "RESET_B", "clear")?;
    let limit = |pin, related, kind, rising: bool| -> Result<f64> {
        let found = group(pin, related, kind)?;
        let table = if rising { &found.rise_constraint } else { &found.fall_constraint };
        let two = table.as_ref().map(|t| !t.index_2.is_empty()).unwrap_or(false);
        table_value(need(table, kind)?, quick, two.then_some(quick))
    };
    let (data, reset, clock_pin) = (pin("D")?, pin("RESET_B")?, pin("CLK")?);
    Ok(FlopFigures {
        load_pf: load,
        clock_rise: table_value(need(&clock.cell_rise, "cell_rise from CLK")?, SPECIFY_SLEW_NS, Some(load))?,
        clock_fall: table_value(need(&clock.cell_fall, "cell_fall from CLK")?, SPECIFY_SLEW_NS, Some(load))?,
        clear: table_value(need(&clear.cell_fall, "cell_fall from RESET_B")?, SPECIFY_SLEW_NS, Some(load))?,
        setup: [limit(data, "CLK", "setup_rising", true)?, limit(data, "CLK", "setup_rising", false)?],
        hold: [limit(data, "CLK", "hold_rising", true)?, limit(data, "CLK", "hold_rising", false)?],
        recovery: limit(reset, "CLK", "recovery_rising", true)?,
        removal: limit(reset, "CLK", "removal_rising", true)?,
        clock_high: limit(clock_pin, "CLK", "min_pulse_width", true)?,
        clock_low: limit(clock_pin, "CLK", "min_pulse_width", false)?,
        reset_low: limit(reset, "RESET_B", "min_pulse_width", false)?,
    })
}

fn delay(ns: f64) -> String {
    format!("{ns:.3}")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("expected a failure"))
    }

    const SMALL: &str = r#"library (small) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15, 0.4");
    index_2 ("0.05, 0.125, 0.25, 0.5");
  }
  cell (shbtri_nx1) {
    area : 10;
    pin (A) { direction : input; capacitance : 0.01; }
    pin (TE_B) { direction : input; capacitance : 0.02; }
    pin (Y) {
      direction : output; function : "!A"; three_state : "TE_B"; max_capacitance : 0.5;
      timing () {
        related_pin : "A"; timing_sense : negative_unate; timing_type : combinational;
        cell_rise (delay_3x4) { index_1 ("0.05, 0.15, 0.4"); index_2 ("0.05, 0.125, 0.25, 0.5");
          values ("1, 2, 3, 4", "5, 6, 7, 8", "9, 10, 11, 12"); }
        cell_fall (delay_3x4) { index_1 ("0.05, 0.15, 0.4"); index_2 ("0.05, 0.125, 0.25, 0.5");
          values ("1, 2, 3, 4", "5, 6, 7, 8.5", "9, 10, 11, 12"); }
      }
      timing () {
        related_pin : "TE_B"; timing_sense : negative_unate; timing_type : three_state_enable;
        cell_rise (delay_3x4) { index_1 ("0.05, 0.15, 0.4"); index_2 ("0.05, 0.125, 0.25, 0.5");
          values ("1, 2, 3, 4", "5, 6, 7, 0.9", "9, 10, 11, 12"); }
        cell_fall (delay_3x4) { index_1 ("0.05, 0.15, 0.4"); index_2 ("0.05, 0.125, 0.25, 0.5");
          values ("1, 2, 3, 4", "5, 6, 7, 0.8", "9, 10, 11, 12"); }
      }
      timing () {
        related_pin : "TE_B"; timing_sense : positive_unate; timing_type : three_state_disable;
        cell_rise (delay_3x4) { index_1 ("0.05, 0.15, 0.4"); index_2 ("0.05, 0.125, 0.25, 0.5");
          values ("1, 2, 3, 4", "5, 6, 7, 0.3", "9, 10, 11, 12"); }
        cell_fall (delay_3x4) { index_1 ("0.05, 0.15, 0.4"); index_2 ("0.05, 0.125, 0.25, 0.5");
          values ("1, 2, 3, 4", "5, 6, 7, 0.2", "9, 10, 11, 12"); }
      }
    }
  }
}

"#;

    fn parsed(text: &str) -> Library<DefaultCtx> {
        Library::<DefaultCtx>::parse_lib(text, None).unwrap()
    }

    #[test]
    fn flop_figures_agree_with_the_specify_block() {
        let library = Library::<DefaultCtx>::parse_lib(include_str!("../lib/shoreflop_typ_1p20V_25C.lib"), None).unwrap();
        let f = flop_figures(&library, "shdfr").unwrap();
        let text = specify(&library, "shdfr").unwrap();
        assert!(text.contains(&format!("(posedge CLK => (Q +: D)) = ({}, {});", delay(f.clock_rise), delay(f.clock_fall))), "{text}");
        assert!(text.contains(&format!("$setuphold (posedge CLK, negedge D, {}, {});", delay(f.setup[1]), delay(f.hold[1]))), "{text}");
        assert!(text.contains(&format!("$recrem (posedge RESET_B, posedge CLK, {}, {});", delay(f.recovery), delay(f.removal))), "{text}");
        assert!(f.clock_rise != f.clock_fall && f.setup[0] != f.setup[1]);

        let all = registered_figures(&library).unwrap();
        assert!(all.contains_key("shdfr") && !all.contains_key("shbinv_nx1"));
        assert!(message(flop_figures(&library, "nokit")).contains("no cell nokit"));
        assert!(flop_figures(&library, "shbinv_nx1").is_err());
    }

    #[test]
    fn numbers_are_short_and_never_minus_zero() {
        assert_eq!(number(0.5), "0.5");
        assert_eq!(number(10.0), "10");
        assert_eq!(number(-0.0000001), "0");
        assert_eq!(number(0.0123456789), "0.012346");
    }

    #[test]
    fn formatted_library_starts_with_a_comment_and_reads_back() {
        let text = format(SMALL, "typ, 1.20 V, 25 C").unwrap();
        assert!(text.starts_with("/** Generated by shoreflop char"), "{}", &text[..80]);
        assert!(text.contains("cell (shbtri_nx1)"));
        parsed(&text);
    }

    #[test]
    fn garbled_library_is_refused() {
        assert!(message(format("library (x) { cell (a) { area : ; }", "typ")).contains("refused"));
        assert!(message(format("", "typ")).contains("refused"));
    }

    #[test]
    fn specify_takes_the_middle_slew_at_the_rated_load() {
        let text = specify(&parsed(SMALL), "shbtri_nx1").unwrap();
        assert!(text.contains("(A => Y) = (8.000, 8.500);"), "{text}");
        assert!(text.contains("(TE_B => Y) = (0.900, 0.800, 0.300, 0.900, 0.200, 0.800);"), "{text}");
    }

    #[test]
    fn specify_fails_without_the_cell_or_an_arc() {
        assert!(message(specify(&parsed(SMALL), "shbinv_nx1")).contains("no cell shbinv_nx1"));
        let cut = SMALL.replace("three_state_disable", "three_state_enable");
        assert!(message(specify(&parsed(&cut), "shbtri_nx1")).contains("three_state_disable"));
        let off_grid = SMALL.replace("max_capacitance : 0.5", "max_capacitance : 0.6");
        assert!(message(specify(&parsed(&off_grid), "shbtri_nx1")).contains("not in the index"));
    }

    // THE REGISTERED CELL

    fn registered() -> (Plan, Cell, Results) {
        let cell = char::cell("shodfr_bt").unwrap();
        let mut results = Results::default();
        for (kind, edges) in [(Kind::Clock, vec![true, false]), (Kind::Clear, vec![false])] {
            for rising in edges {
                for slew in 0..SLEWS_NS.len() {
                    for load in 0..LOAD_SHARES.len() {
                        let delay = 0.6e-9 + 0.01e-9 * slew as f64 + 0.001e-9 * load as f64 + if rising { 0.0 } else { 0.0001e-9 };
                        let found = char::Edge { delay, slew: 0.2e-9, energy: Some(2e-12) };
                        results.edges.insert(char::key_name(&(kind, rising, slew, load)), found);
                    }
                }
            }
        }
        for pin in cell.inputs() {
            for rising in [true, false] {
                results.capacitance.insert((pin.to_string(), rising), 3e-15);
            }
        }
        for state in char::states(&cell) {
            results.leakage.push((state, 5e-9));
        }
        for (k, search) in flop::searches().iter().enumerate() {
            results.constraints.insert(search.entry(), 0.1e-9 + 1e-12 * k as f64);
        }
        let plan = Plan { corner: crate::corner::TYP, cells: vec![cell], netlists: BTreeMap::new(), reference: false };
        (plan, cell, results)
    }

    fn registered_library(results: &Results, plan: &Plan) -> Result<String> {
        let all = BTreeMap::from([("shodfr_bt", results.clone())]);
        write(plan, &all, &BTreeMap::from([("shodfr_bt", 100.0)]))
    }

    fn timing_types(pin: &liberty_db::Pin<DefaultCtx>) -> Vec<String> {
        let mut found: Vec<String> = pin.timing.iter().filter_map(|t| t.timing_type.map(|k| format!("{}<{}", k, t.related_pin))).collect();
        found.sort();
        found
    }

    #[test]
    fn the_registered_cell_has_pad_in_an_ff_group_over_the_stage_index() {
        let (plan, _, results) = registered();
        let library = parsed(&registered_library(&results, &plan).unwrap());
        let cell = library.cell.iter().find(|c| c.name == "shodfr_bt").unwrap();
        assert_eq!(cell.ff.len(), 1);
        let pin = |name: &str| cell.pin.iter().find(|p| p.name.to_string() == name).unwrap_or_else(|| panic!("{name}"));
        assert!(cell.pin.iter().all(|p| p.name.to_string() != "Q"));

        let pad = pin("PAD");
        assert_eq!(pad.direction.map(|d| d.to_string()).as_deref(), Some("output"));
        assert_eq!(pad.function.as_ref().map(|f| f.to_string()).as_deref(), Some("IQ"));
        assert_eq!(pad.max_capacitance, Some(1.0));
        assert_eq!(timing_types(pad), ["clear<RESET_B", "rising_edge<CLK"]);
        let clock = pad.timing.iter().find(|t| t.related_pin.to_string() == "CLK").unwrap();
        assert_eq!(clock.cell_rise.as_ref().unwrap().index_2, [0.1, 0.25, 0.5, 1.0]);

        assert_eq!(timing_types(pin("D")), ["hold_rising<CLK", "setup_rising<CLK"]);
        assert_eq!(timing_types(pin("CLK")), ["min_pulse_width<CLK"]);
        assert_eq!(timing_types(pin("RESET_B")), ["min_pulse_width<RESET_B", "recovery_rising<CLK", "removal_rising<CLK"]);
    }

    #[test]
    fn the_registered_cell_specifies_pad_at_the_rated_load() {
        let (plan, _, results) = registered();
        let library = parsed(&registered_library(&results, &plan).unwrap());
        let text = specify(&library, "shodfr_bt").unwrap();
        // slew 0.15 ns is row 1, 1 pF is column 3
        assert!(text.contains("(posedge CLK => (PAD +: D)) = (0.613, 0.613);"), "{text}");
        assert!(text.contains("(negedge RESET_B => (PAD +: 1'b0)) = 0.613;"), "{text}");
        assert!(text.contains("$setuphold (posedge CLK, posedge D, 0.100, "), "{text}");
        assert!(!text.contains(" Q "), "{text}");
    }

    #[test]
    fn a_missing_or_garbled_figure_of_the_registered_cell_fails() {
        let (plan, _, results) = registered();
        let mut cut = results.clone();
        cut.constraints.remove(&flop::entry_name(Check::Hold, false, 2, 0));
        assert!(message(registered_library(&cut, &plan)).contains("no figure for hold/fall/c2/r0"));

        let mut cut = results.clone();
        cut.edges.remove(&char::key_name(&(Kind::Clear, false, 1, 3)));
        assert!(message(registered_library(&cut, &plan)).contains("no figure for RESET_B_clear/fall/s1/l3"));

        let mut cut = results.clone();
        cut.capacitance.remove(&("RESET_B".to_string(), true));
        assert!(message(registered_library(&cut, &plan)).contains("no rising capacitance of RESET_B"));

        let mut garbled = results.clone();
        garbled.edges.get_mut(&char::key_name(&(Kind::Clock, true, 2, 0))).unwrap().delay = f64::NAN;
        assert!(message(registered_library(&garbled, &plan)).contains("not a number"));

        let mut garbled = results.clone();
        *garbled.constraints.get_mut(&flop::entry_name(Check::ResetLow, false, 0, 0)).unwrap() = f64::INFINITY;
        assert!(message(registered_library(&garbled, &plan)).contains("not a number"));
    }

    #[test]
    fn the_bare_flip_flop_specifies_q_as_committed() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let library = read(&root.join("lib/shoreflop_typ_1p20V_25C.lib")).unwrap();
        let verilog = std::fs::read_to_string(root.join("cells/shdfr/shdfr.v")).unwrap();
        let text = specify(&library, "shdfr").unwrap();
        assert!(verilog.contains(&text), "{text}");
        assert!(text.contains("(posedge CLK => (Q +: D))"), "{text}");
    }

    #[test]
    fn a_flip_flop_specify_needs_one_output_pin() {
        let (plan, _, results) = registered();
        let text = registered_library(&results, &plan).unwrap();
        let none = text.replace("direction : output;", "direction : input;");
        assert!(message(specify(&parsed(&none), "shodfr_bt")).contains("0 output pins"));
    }

    #[test]
    fn area_comes_from_the_lef_and_a_missing_one_fails() {
        let lef = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/shbinv_nx1/shbinv_nx1.lef");
        assert!(area(&lef).unwrap() > 100.0);
        assert!(message(area(Path::new("/nonexistent/nokit.lef"))).contains("cannot read"));
    }
}
