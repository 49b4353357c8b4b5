use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};
use liberty_db::{DefaultCtx, Library};

use crate::char::{self, Waves, LOWER, MIDDLE, UPPER};
use crate::corner::{self, Corner};
use crate::liberty;
use crate::spice;

type Lib = Library<DefaultCtx>;
type LibCell = liberty_db::Cell<DefaultCtx>;
type LibPin = liberty_db::Pin<DefaultCtx>;

// POINT
// Every cell is read at the input slew of the Verilog specify block and at
// our cell's rated load.

const SLEW: f64 = liberty::SPECIFY_SLEW_NS * 1e-9;

// KIT FILES

const KIT: &str = "ihp-sg13g2";
const STDCELL: &str = "sg13g2_stdcell";
const IO: &str = "sg13g2_io";

#[derive(Clone, Copy, Debug)]
pub struct Side {
    pub corner: Corner,
    pub stdcell: &'static str,
    pub io: &'static str,
}

pub const SIDES: [Side; 2] = [
    Side { corner: corner::TYP, stdcell: "sg13g2_stdcell_typ_1p20V_25C", io: "sg13g2_io_typ_1p2V_3p3V_25C" },
    Side { corner: corner::SLOW, stdcell: "sg13g2_stdcell_slow_1p08V_125C", io: "sg13g2_io_slow_1p08V_3p0V_125C" },
];

fn kit_root() -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").map_err(|_| anyhow!("PDK_ROOT is not set"))?;
    Ok(Path::new(&root).join(KIT).join("libs.ref"))
}

fn kit_liberty(family: &str, name: &str) -> Result<PathBuf> {
    Ok(kit_root()?.join(family).join("lib").join(format!("{name}.lib")))
}

fn kit_netlist() -> Result<PathBuf> {
    Ok(kit_root()?.join(STDCELL).join("spice").join(format!("{STDCELL}.spice")))
}

// TABLES
// A table over the first index (input slew) and the second (load), read
// bilinearly between the index points around the point. A point outside
// either index fails: we never extrapolate.

#[derive(Clone, Debug)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<f64>,
}

impl Table {
    pub fn new(index_1: &[f64], index_2: &[f64], values: &[f64], what: &str) -> Result<Table> {
        if index_1.is_empty() || index_2.is_empty() {
            bail!("{what} is not a table over two indexes");
        }
        for (name, index) in [("first", index_1), ("second", index_2)] {
            if index.windows(2).any(|pair| pair[1] <= pair[0]) || index.iter().any(|v| !v.is_finite()) {
                bail!("{what}: the {name} index {index:?} does not rise");
            }
        }
        if values.len() != index_1.len() * index_2.len() {
            bail!("{what} holds {} values for a {} × {} index", values.len(), index_1.len(), index_2.len());
        }
        if let Some(value) = values.iter().find(|v| !v.is_finite()) {
            bail!("{what} holds {value}, not a number");
        }
        Ok(Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values: values.to_vec() })
    }

    fn value(&self, row: usize, column: usize) -> f64 {
        self.values[row * self.index_2.len() + column]
    }

    pub fn at(&self, first: f64, second: f64) -> Result<f64> {
        let (row, down) = segment(&self.index_1, first).context("input slew")?;
        let (column, across) = segment(&self.index_2, second).context("load")?;
        let row_next = (row + 1).min(self.index_1.len() - 1);
        let column_next = (column + 1).min(self.index_2.len() - 1);
        let near = self.value(row, column) + (self.value(row, column_next) - self.value(row, column)) * across;
        let far = self.value(row_next, column) + (self.value(row_next, column_next) - self.value(row_next, column)) * across;
        Ok(near + (far - near) * down)
    }

    pub fn least_second(&self) -> f64 {
        self.index_2[0]
    }
}

// the last index point at or below x and x's share of the way to the next
// one, so that a grid point gives its own value exactly
fn segment(index: &[f64], x: f64) -> Result<(usize, f64)> {
    let first = index[0];
    let last = index[index.len() - 1];
    let slack = 1e-9 * last.abs().max(1.0);
    if !x.is_finite() || x < first - slack || x > last + slack {
        bail!("{x} lies outside the index, {first} to {last}");
    }
    let k = index.iter().rposition(|v| *v <= x).unwrap_or(0);
    if k + 1 == index.len() {
        return Ok((k, 0.0));
    }
    Ok((k, ((x - index[k]) / (index[k + 1] - index[k])).max(0.0)))
}

// LIBRARIES
// Units come from each library: times in its time_unit, loads in its
// capacitive_load_unit, internal energy in that unit times the voltage
// unit squared, leakage in its leakage_power_unit. Figures here are SI.

pub struct Liberty {
    pub label: String,
    pub path: PathBuf,
    pub library: Lib,
    time: f64,
    load: f64,
    energy: f64,
    leakage: f64,
}

pub fn read(path: &Path, label: &str) -> Result<Liberty> {
    let library = liberty::read(path)?;
    let name = library.name.join(" ");
    let load = library.capacitive_load_unit.as_ref().ok_or_else(|| anyhow!("{}: no capacitive_load_unit", path.display()))?.value();
    let leakage = library.leakage_power_unit.as_ref().ok_or_else(|| anyhow!("{}: no leakage_power_unit", path.display()))?.value();
    let volts = library.voltage_unit.value();
    Ok(Liberty {
        label: format!("{label} {name}"),
        path: path.to_path_buf(),
        time: library.time_unit.value(),
        load,
        energy: load * volts * volts,
        leakage,
        library,
    })
}

impl Liberty {
    pub fn cell(&self, name: &str) -> Result<&LibCell> {
        self.library.cell.iter().find(|c| c.name == name).ok_or_else(|| anyhow!("{} ({}) has no cell {name}", self.label, self.path.display()))
    }

    pub fn has(&self, name: &str) -> bool {
        self.library.cell.iter().any(|c| c.name == name)
    }
}

fn pin<'a>(cell: &'a LibCell, name: &str) -> Result<&'a LibPin> {
    cell.pin.iter().find(|p| p.name.to_string() == name).ok_or_else(|| anyhow!("{} has no pin {name}", cell.name))
}

// The template must put the input slew first and the load second, so that a
// table indexed the other way round never reads as one of ours.
fn template_order(liberty: &Liberty, template: &str, power: bool, what: &str) -> Result<()> {
    let set = if power { &liberty.library.power_lut_template } else { &liberty.library.lu_table_template };
    let found = set.iter().find(|t| t.name == template).ok_or_else(|| anyhow!("{what}: {} has no template {template}", liberty.label))?;
    let first = found.variable_1.map(|v| v.to_string()).unwrap_or_default();
    let second = found.variable_2.map(|v| v.to_string()).unwrap_or_default();
    let slew = ["input_net_transition", "input_transition_time"].contains(&first.as_str());
    if !slew || second != "total_output_net_capacitance" {
        bail!("{what}: template {template} runs over {first} and {second}, not input slew and load");
    }
    Ok(())
}

fn timing_table(liberty: &Liberty, found: &Option<liberty_db::timing::items::TimingTableLookUp<DefaultCtx>>, what: &str) -> Result<Table> {
    let table = found.as_ref().ok_or_else(|| anyhow!("no {what}"))?;
    template_order(liberty, &table.name, false, what)?;
    Table::new(&table.index_1, &table.index_2, &table.values, what)
}

fn power_table(liberty: &Liberty, found: &Option<liberty_db::table::TableLookUp<DefaultCtx>>, what: &str) -> Result<Table> {
    let table = found.as_ref().ok_or_else(|| anyhow!("no {what}"))?;
    template_order(liberty, &table.name, true, what)?;
    Table::new(&table.index_1, &table.index_2, &table.values.inner, what)
}

// ARCS
// One arc of a cell: its output pin, the related input and the timing type
// (a timing group without one is combinational).

#[derive(Clone, Copy, Debug)]
pub struct Arc {
    pub cell: &'static str,
    pub output: &'static str,
    pub related: &'static str,
    pub kind: &'static str,
}

// delay and transition in s, internal energy in J
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edge {
    pub delay: f64,
    pub transition: f64,
    pub energy: f64,
}

#[derive(Clone, Debug)]
pub struct Tables {
    pub delay: [Table; 2], // rise, fall
    pub transition: [Table; 2],
    pub energy: [Table; 2],
}

impl Tables {
    // the least load that every table of the arc covers
    pub fn least_load(&self) -> f64 {
        let all: Vec<f64> = self.delay.iter().chain(&self.transition).chain(&self.energy).map(Table::least_second).collect();
        greatest(&all)
    }
}

pub fn arc_tables(liberty: &Liberty, arc: &Arc) -> Result<Tables> {
    let cell = liberty.cell(arc.cell)?;
    let output = pin(cell, arc.output)?;
    let label = format!("{}/{} from {}", arc.cell, arc.output, arc.related);
    let timings: Vec<_> = output
        .timing
        .iter()
        .filter(|t| {
            let kind = t.timing_type.map(|k| k.to_string()).unwrap_or_else(|| "combinational".into());
            t.related_pin.to_string() == arc.related && kind == arc.kind
        })
        .collect();
    let [timing] = timings.as_slice() else {
        bail!("{label}: {} {} timing groups, not one", timings.len(), arc.kind);
    };
    let delay = [timing_table(liberty, &timing.cell_rise, "cell_rise"), timing_table(liberty, &timing.cell_fall, "cell_fall")];
    let transition = [
        timing_table(liberty, &timing.rise_transition, "rise_transition"),
        timing_table(liberty, &timing.fall_transition, "fall_transition"),
    ];

    // internal energy: one group a supply pin, summed
    let groups: Vec<_> = output.internal_power.iter().filter(|p| p.related_pin.to_string() == arc.related).collect();
    if groups.is_empty() {
        bail!("{label}: no internal_power");
    }
    let mut supplies: Vec<String> = groups.iter().map(|p| p.related_pg_pin.to_string()).collect();
    supplies.sort();
    supplies.dedup();
    if supplies.len() != groups.len() || groups.iter().any(|p| p.when.is_some()) {
        bail!("{label}: {} internal_power groups, not one for each supply pin", groups.len());
    }
    let mut energy = vec![];
    for (name, pick) in [("rise_power", true), ("fall_power", false)] {
        let mut tables = vec![];
        for group in &groups {
            tables.push(power_table(liberty, if pick { &group.rise_power } else { &group.fall_power }, name).with_context(|| label.clone())?);
        }
        energy.push(tables);
    }
    let [delay_rise, delay_fall] = delay;
    let [transition_rise, transition_fall] = transition;
    let tables = Tables {
        delay: [delay_rise.with_context(|| label.clone())?, delay_fall.with_context(|| label.clone())?],
        transition: [transition_rise.with_context(|| label.clone())?, transition_fall.with_context(|| label.clone())?],
        energy: [sum_tables(&energy[0]).with_context(|| label.clone())?, sum_tables(&energy[1]).with_context(|| label.clone())?],
    };
    Ok(tables)
}

// tables of several supply pins on one grid, added
fn sum_tables(tables: &[Table]) -> Result<Table> {
    let first = &tables[0];
    let mut values = first.values.clone();
    for other in &tables[1..] {
        if other.index_1 != first.index_1 || other.index_2 != first.index_2 {
            bail!("the internal_power tables of the supply pins have different indexes");
        }
        for (sum, value) in values.iter_mut().zip(&other.values) {
            *sum += value;
        }
    }
    Table::new(&first.index_1, &first.index_2, &values, "internal energy")
}

// both output edges at one input slew and load, in SI
pub fn edges(liberty: &Liberty, tables: &Tables, slew: f64, load: f64) -> Result<[Edge; 2]> {
    let (s, l) = (slew / liberty.time, load / liberty.load);
    let mut found = vec![];
    for k in 0..2 {
        found.push(Edge {
            delay: tables.delay[k].at(s, l)? * liberty.time,
            transition: tables.transition[k].at(s, l)? * liberty.time,
            energy: tables.energy[k].at(s, l)? * liberty.energy,
        });
    }
    Ok([found[0], found[1]])
}

// cell_leakage_power where the cell gives it; else, for every supply pin, the
// mean of the leakage_power groups with a when (of all of them where none
// has one), summed over the supply pins
pub fn leakage(liberty: &Liberty, cell: &LibCell) -> Result<f64> {
    if let Some(value) = cell.cell_leakage_power {
        if !value.is_finite() || value < 0.0 {
            bail!("{}: cell_leakage_power {value} is not a leakage", cell.name);
        }
        return Ok(value * liberty.leakage);
    }
    let groups: Vec<_> = cell.leakage_power.iter().collect();
    if groups.is_empty() {
        bail!("{} has neither cell_leakage_power nor leakage_power groups", cell.name);
    }
    let mut supplies: Vec<String> = groups.iter().map(|g| g.related_pg_pin.to_string()).collect();
    supplies.sort();
    supplies.dedup();
    let mut sum = 0.0;
    for supply in &supplies {
        let own: Vec<_> = groups.iter().filter(|g| g.related_pg_pin.to_string() == *supply).collect();
        let stated: Vec<_> = own.iter().filter(|g| g.when.is_some()).collect();
        let values: Vec<f64> = if stated.is_empty() { own.iter().map(|g| g.value).collect() } else { stated.iter().map(|g| g.value).collect() };
        if values.iter().any(|v| !v.is_finite() || *v < 0.0) {
            bail!("{}: a leakage_power value of {supply} is not a leakage", cell.name);
        }
        sum += values.iter().sum::<f64>() / values.len() as f64;
    }
    Ok(sum * liberty.leakage)
}

// FIGURES

#[derive(Clone, Debug)]
pub struct Figures {
    pub name: String,
    pub area: f64, // µm²
    pub load: f64, // F, where the figures were read
    pub edges: [Edge; 2],
    pub leakage: f64, // W
    pub notes: Vec<String>,
}

impl Figures {
    pub fn mismatch(&self) -> f64 {
        self.edges[0].delay - self.edges[1].delay
    }

    pub fn energy(&self) -> f64 {
        (self.edges[0].energy + self.edges[1].energy) / 2.0
    }

    pub fn slower(&self) -> f64 {
        greatest(&[self.edges[0].delay, self.edges[1].delay])
    }
}

fn greatest(values: &[f64]) -> f64 {
    values.iter().copied().fold(f64::NEG_INFINITY, f64::max)
}

fn area(cell: &LibCell) -> Result<f64> {
    match cell.area {
        Some(area) if area.is_finite() && area > 0.0 => Ok(area),
        other => bail!("{} gives no area ({other:?})", cell.name),
    }
}

// one kit cell at the point, its figures as the kit's Liberty gives them
pub fn kit_cell(liberty: &Liberty, arc: &Arc, load: f64, io: bool) -> Result<Figures> {
    let cell = liberty.cell(arc.cell)?;
    let tables = arc_tables(liberty, arc)?;
    let mut notes = vec![];

    // an IO cell whose tables start above the load is read at their least load
    let least = tables.least_load() * liberty.load;
    let read_at = if io && load < least {
        notes.push(format!("{}'s tables start at {} pF, so it is read there", arc.cell, pf(least)));
        least
    } else {
        load
    };
    let output = pin(cell, arc.output)?;
    if let Some(max) = output.max_capacitance {
        if read_at > max * liberty.load * (1.0 + 1e-9) {
            notes.push(format!("{} pF lies above {}'s max_capacitance of {} pF", pf(read_at), arc.cell, pf(max * liberty.load)));
        }
    }
    let leak = leakage(liberty, cell)?;
    Ok(Figures {
        name: arc.cell.to_string(),
        area: area(cell)?,
        load: read_at,
        edges: edges(liberty, &tables, SLEW, read_at).with_context(|| format!("{} in {}", arc.cell, liberty.label))?,
        leakage: leak,
        notes,
    })
}

// A flip-flop driving a buffer: clock-to-Q into the buffer's input
// capacitance of the same edge, then the buffer at Q's transition into the
// load. Areas, energies and leakages add.
pub fn chain(liberty: &Liberty, flop: &Arc, buffer: &Arc, buffer_input: &str, load: f64) -> Result<Figures> {
    let flop_cell = liberty.cell(flop.cell)?;
    let buffer_cell = liberty.cell(buffer.cell)?;
    let input = pin(buffer_cell, buffer_input)?;
    let flop_tables = arc_tables(liberty, flop)?;
    let buffer_tables = arc_tables(liberty, buffer)?;
    let mut found = vec![];
    for (k, capacitance) in [(0, input.rise_capacitance), (1, input.fall_capacitance)] {
        let edge = if k == 0 { "rise" } else { "fall" };
        let capacitance = capacitance.ok_or_else(|| anyhow!("{}/{buffer_input} has no {edge}_capacitance", buffer.cell))? * liberty.load;
        let first = edges(liberty, &flop_tables, SLEW, capacitance)?[k];
        let second = edges(liberty, &buffer_tables, first.transition, load)?[k];
        found.push(Edge {
            delay: first.delay + second.delay,
            transition: second.transition,
            energy: first.energy + second.energy,
        });
    }
    let flop_leakage = leakage(liberty, flop_cell)?;
    let buffer_leakage = leakage(liberty, buffer_cell)?;
    Ok(Figures {
        name: format!("{} + {}", flop.cell, buffer.cell),
        area: area(flop_cell)? + area(buffer_cell)?,
        load,
        edges: [found[0], found[1]],
        leakage: flop_leakage + buffer_leakage,
        notes: vec![],
    })
}

// our cell from its committed Liberty and LEF, at its rated load
pub fn our_cell(liberties: &[Liberty], arc: &Arc, views: &Path) -> Result<Figures> {
    let holding: Vec<&Liberty> = liberties.iter().filter(|l| l.has(arc.cell)).collect();
    let [liberty] = holding.as_slice() else {
        bail!("{} is in {} of our libraries, not one", arc.cell, holding.len());
    };
    let cell = liberty.cell(arc.cell)?;
    let output = pin(cell, arc.output)?;
    let rated = output.max_capacitance.ok_or_else(|| anyhow!("{}/{} has no max_capacitance", arc.cell, arc.output))? * liberty.load;
    let tables = arc_tables(liberty, arc)?;
    let leak = leakage(liberty, cell)?;
    Ok(Figures {
        name: arc.cell.to_string(),
        area: liberty::area(&views.join(arc.cell).join(format!("{}.lef", arc.cell)))?,
        load: rated,
        edges: edges(liberty, &tables, SLEW, rated)?,
        leakage: leak,
        notes: vec![],
    })
}

// THE CELLS SET SIDE BY SIDE

const DFRBP_1: Arc = Arc { cell: "sg13g2_dfrbp_1", output: "Q", related: "CLK", kind: "rising_edge" };
const BUF_16: Arc = Arc { cell: "sg13g2_buf_16", output: "X", related: "A", kind: "combinational" };
const INV_16: Arc = Arc { cell: "sg13g2_inv_16", output: "Y", related: "A", kind: "combinational" };
const EBUFN_2: Arc = Arc { cell: "sg13g2_ebufn_2", output: "Z", related: "A", kind: "combinational" };

const fn pad(cell: &'static str) -> Arc {
    Arc { cell, output: "pad", related: "c2p", kind: "combinational" }
}

#[derive(Clone, Copy, Debug)]
pub enum Rival {
    Cell(Arc),
    Chain(Arc, Arc, &'static str), // flip-flop, buffer, the buffer's input
    Io(Arc),
}

pub struct Row {
    pub ours: Arc,
    pub rivals: &'static [Rival],
}

pub const ROWS: [Row; 4] = [
    Row { ours: Arc { cell: "shdfr", output: "Q", related: "CLK", kind: "rising_edge" }, rivals: &[Rival::Cell(DFRBP_1)] },
    Row {
        ours: Arc { cell: "shbinv_nx1", output: "Y", related: "A", kind: "combinational" },
        rivals: &[Rival::Cell(BUF_16), Rival::Cell(INV_16)],
    },
    Row { ours: Arc { cell: "shbtri_nx1", output: "Y", related: "A", kind: "combinational" }, rivals: &[Rival::Cell(EBUFN_2)] },
    Row {
        ours: Arc { cell: "shodfr_bt", output: "PAD", related: "CLK", kind: "rising_edge" },
        rivals: &[
            Rival::Chain(DFRBP_1, BUF_16, "A"),
            Rival::Io(pad("sg13g2_IOPadOut4mA")),
            Rival::Io(pad("sg13g2_IOPadOut16mA")),
            Rival::Io(pad("sg13g2_IOPadOut30mA")),
        ],
    },
];

pub struct Sheet {
    pub side: Side,
    pub rows: Vec<(Figures, Vec<Figures>)>,
    pub io_rail: f64, // V
}

pub fn gather(side: &Side, lib: &Path, views: &Path) -> Result<Sheet> {
    let ours: Vec<Liberty> = [char::LIBRARY, char::PAD_LIBRARY]
        .iter()
        .map(|family| {
            let path = lib.join(format!("{}.lib", char::family_name(family, &side.corner)));
            read(&path, "our library")
        })
        .collect::<Result<_>>()?;
    let stdcell = read(&kit_liberty(STDCELL, side.stdcell)?, "the kit's library")?;
    let io = read(&kit_liberty(IO, side.io)?, "the kit's library")?;
    let io_rail = io
        .library
        .voltage_map
        .iter()
        .find(|v| v.name == "iovdd")
        .map(|v| v.voltage)
        .ok_or_else(|| anyhow!("{} maps no iovdd voltage", io.label))?;

    let mut rows = vec![];
    for row in &ROWS {
        let mine = our_cell(&ours, &row.ours, views).with_context(|| format!("{} at {}", row.ours.cell, side.corner.name))?;
        let mut rivals = vec![];
        for rival in row.rivals {
            let found = match rival {
                Rival::Cell(arc) => kit_cell(&stdcell, arc, mine.load, false),
                Rival::Chain(flop, buffer, input) => chain(&stdcell, flop, buffer, input, mine.load),
                Rival::Io(arc) => kit_cell(&io, arc, mine.load, true),
            };
            rivals.push(found.with_context(|| format!("beside {} at {}", row.ours.cell, side.corner.name))?);
        }
        rows.push((mine, rivals));
    }
    Ok(Sheet { side: *side, rows, io_rail })
}

// SIMULATED KIT POINT
// The kit's cells again from its netlist with char's method: the same ramp,
// thresholds, corner header, options and one ngspice thread, so that the
// method is checked against the kit's own Liberty. A delay must come within
// this share of the Liberty's; buf_16's edges are alike, so ebufn_2, whose
// rise is 35 % slower than its fall at this load, shows a swapped edge.

pub const TOLERANCE: f64 = 0.15;
pub const PROBE_LOAD: f64 = 0.5e-12;
const GAP: f64 = 10e-9; // ebufn_2 settles within 2 % at 0.5 pF
const FIRST_EDGE: f64 = 1e-9;
const SETTLED: f64 = 0.02; // of the swing, before each edge

#[derive(Clone, Copy, Debug)]
pub struct Probe {
    pub arc: Arc,
    pub input: &'static str,
    pub held_low: &'static [&'static str],
    pub leakage: bool,
}

pub const PROBES: [Probe; 2] = [
    Probe { arc: BUF_16, input: "A", held_low: &[], leakage: true },
    Probe { arc: EBUFN_2, input: "A", held_low: &["TE_B"], leakage: false },
];

// ports of a subcircuit of a netlist (the kit's, or an extracted cell's)
pub fn ports(netlist: &str, name: &str, path: &Path) -> Result<Vec<String>> {
    for line in netlist.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() > 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == name {
            return Ok(words[2..].iter().map(|w| w.to_string()).collect());
        }
    }
    bail!("the netlist {} has no subcircuit {name}", path.display())
}

fn instance(probe: &Probe, ports: &[String]) -> Result<String> {
    let mut nodes = vec![];
    for port in ports {
        let known = port == probe.input || port == probe.arc.output || probe.held_low.contains(&port.as_str()) || port == "VDD" || port == "VSS";
        if !known {
            bail!("{} has a port {port} that the probe does not drive", probe.arc.cell);
        }
        nodes.push(port.to_lowercase());
    }
    Ok(format!("x1 {} {}", nodes.join(" "), probe.arc.cell))
}

// the input's 50 % points: up, then down
fn probe_edges() -> [f64; 2] {
    [FIRST_EDGE, FIRST_EDGE + GAP]
}

fn probe_stop() -> f64 {
    FIRST_EDGE + 2.0 * GAP
}

pub fn probe_deck(probe: &Probe, corner: &Corner, netlist: &Path, ports: &[String]) -> Result<String> {
    let vdd = corner.vdd;
    let ramp = char::ramp(SLEW);
    let mut deck = char::deck_head(&format!("shoreflop compare: {} at {}", probe.arc.cell, corner.label()), corner, netlist);
    let [up, down] = probe_edges();
    let points = [(0.0, 0.0), (up - ramp / 2.0, 0.0), (up + ramp / 2.0, vdd), (down - ramp / 2.0, vdd), (down + ramp / 2.0, 0.0)];
    let words: Vec<String> = points.iter().map(|(t, v)| format!("{t:.6e} {v:.6}")).collect();
    let input = probe.input.to_lowercase();
    writeln!(deck, "v{input} {input} 0 pwl({})", words.join(" ")).unwrap();
    for pin in probe.held_low {
        writeln!(deck, "v{0} {0} 0 0", pin.to_lowercase()).unwrap();
    }
    writeln!(deck, "{}", instance(probe, ports)?).unwrap();
    writeln!(deck, "cl {} 0 {PROBE_LOAD:e}", probe.arc.output.to_lowercase()).unwrap();
    deck.push_str(".end\n");
    Ok(deck)
}

pub fn probe_aux_deck(probe: &Probe, corner: &Corner, netlist: &Path, ports: &[String]) -> Result<String> {
    let mut deck = char::deck_head(&format!("shoreflop compare: {} at {}, states", probe.arc.cell, corner.label()), corner, netlist);
    let input = probe.input.to_lowercase();
    writeln!(deck, "v{input} {input} 0 dc 0").unwrap();
    for pin in probe.held_low {
        writeln!(deck, "v{0} {0} 0 0", pin.to_lowercase()).unwrap();
    }
    writeln!(deck, "{}", instance(probe, ports)?).unwrap();
    deck.push_str(".end\n");
    Ok(deck)
}

fn tag(k: usize) -> String {
    format!("probe{k}")
}

pub fn probe_script(corner: &Corner) -> String {
    let vdd = corner.vdd;
    let mut out = String::new();
    writeln!(out, "* shoreflop compare session, {}", corner.label()).unwrap();
    out.push_str(".control\nset wr_singlescale\nset wr_vecnames\n");
    for (k, probe) in PROBES.iter().enumerate() {
        let input = probe.input.to_lowercase();
        writeln!(out, "source {}.cir", tag(k)).unwrap();
        let vectors = format!("v({input}) v({}) i(vvdd)", probe.arc.output.to_lowercase());
        char::transient(&mut out, &tag(k), probe_stop(), char::MAX_STEP_PS * 1e-12, &vectors);
        writeln!(out, "remcirc").unwrap();
        if probe.leakage {
            writeln!(out, "source {}_aux.cir", tag(k)).unwrap();
            for (state, high) in [(0, false), (1, true)] {
                writeln!(out, "alter v{input} dc = {}", if high { vdd } else { 0.0 }).unwrap();
                writeln!(out, "op").unwrap();
                let extra = if high { format!(" - {vdd}*i(v{input})") } else { String::new() };
                writeln!(out, "let leak_{k}_s{state} = -{vdd}*i(vvdd){extra}").unwrap();
                writeln!(out, "print leak_{k}_s{state}").unwrap();
                writeln!(out, "destroy all").unwrap();
            }
            writeln!(out, "remcirc").unwrap();
        }
    }
    out.push_str("quit\n.endc\n.end\n");
    out
}

#[derive(Clone, Debug)]
pub struct Simulated {
    pub probe: Probe,
    pub edges: [Edge; 2], // output rise, fall
    pub leakage: Option<f64>,
    pub points: u64,
}

// both edges of one probe transient, with char's measures; every probe's
// output follows its input
pub fn measure(probe: &Probe, corner: &Corner, waves: &Waves) -> Result<[Edge; 2]> {
    let vdd = corner.vdd;
    let out = format!("v({})", probe.arc.output.to_lowercase());
    let ramp = char::ramp(SLEW);
    char::reached(waves, probe_stop())?;
    let [up, down] = probe_edges();
    let mut found = [None, None];
    for (at, end, rising) in [(up, down - ramp / 2.0, true), (down, probe_stop(), false)] {
        let start = at - ramp / 2.0;
        let before = waves.value_at(&out, start)?;
        let rail = if rising { 0.0 } else { vdd };
        if (before - rail).abs() > SETTLED * vdd {
            bail!("{} stood at {before:.4} V, not settled at {rail} V, before the edge at {:.3} ns", probe.arc.output, at * 1e9);
        }
        let cross = |share: f64| -> Result<f64> {
            waves
                .crossing(&out, vdd * share, rising, start, end)?
                .ok_or_else(|| anyhow!("{} never crossed {:.3} V after the edge at {:.3} ns", probe.arc.output, vdd * share, at * 1e9))
        };
        let delay = cross(MIDDLE)? - at;
        let (first, last) = if rising { (cross(LOWER)?, cross(UPPER)?) } else { (cross(UPPER)?, cross(LOWER)?) };
        let transition = last - first;
        if delay <= 0.0 || transition <= 0.0 {
            bail!("the edge at {:.3} ns: delay {delay:e} s, transition {transition:e} s, not positive", at * 1e9);
        }

        // supply energy over the edge, less the standing current at its end,
        // and less the load's C·V² where the supply charges it
        let charge = -waves.integral("i(vvdd)", start, end)?;
        let tail = (end - 0.5e-9).max(start);
        let standing = -waves.integral("i(vvdd)", tail, end)? / (end - tail);
        let supply = vdd * (charge - standing * (end - start));
        let energy = if rising { supply - PROBE_LOAD * vdd * vdd } else { supply };
        found[usize::from(!rising)] = Some(Edge { delay, transition, energy });
    }
    match found {
        [Some(rise), Some(fall)] => Ok([rise, fall]),
        _ => bail!("the probe of {} did not give both output edges", probe.arc.cell),
    }
}

pub fn simulate(corner: &Corner, runs: &Path) -> Result<Vec<Simulated>> {
    let netlist = kit_netlist()?;
    let text = std::fs::read_to_string(&netlist).with_context(|| format!("cannot read the kit's netlist {}", netlist.display()))?;
    let mut files = vec![];
    for (k, probe) in PROBES.iter().enumerate() {
        let found = ports(&text, probe.arc.cell, &netlist)?;
        files.push((format!("{}.cir", tag(k)), probe_deck(probe, corner, &netlist, &found)?));
        if probe.leakage {
            files.push((format!("{}_aux.cir", tag(k)), probe_aux_deck(probe, corner, &netlist, &found)?));
        }
    }
    let name = format!("compare_{}", corner.name);
    let session = spice::session(runs, &name, &probe_script(corner), &files)?;
    let counts = char::point_lines(&session.log)?;
    let measures = spice::measures(&session.log)?;
    let mut all = vec![];
    for (k, probe) in PROBES.iter().enumerate() {
        let context = || format!("{} in session {name} (log {})", probe.arc.cell, session.path.display());
        let waves = char::read_waves(&session.dir, &tag(k), &counts).with_context(context)?;
        let edges = measure(probe, corner, &waves).with_context(context)?;
        let leakage = if probe.leakage {
            let mut states = vec![];
            for state in 0..2 {
                let key = format!("leak_{k}_s{state}");
                let watts = *measures.get(&key).ok_or_else(|| anyhow!("ngspice printed no {key}")).with_context(context)?;
                if !(watts.is_finite() && watts > 0.0) {
                    bail!("{}: leakage {watts:e} W in state {state} is not positive", probe.arc.cell);
                }
                states.push(watts);
            }
            Some(states.iter().sum::<f64>() / states.len() as f64)
        } else {
            None
        };
        all.push(Simulated { probe: *probe, edges, leakage, points: waves.time.len() as u64 });
    }
    Ok(all)
}

// the simulated figure over the Liberty's, which must lie within the tolerance
pub fn agree(simulated: f64, liberty: f64, what: &str) -> Result<f64> {
    if !(simulated.is_finite() && liberty.is_finite() && liberty > 0.0) {
        bail!("{what}: simulated {simulated:e} against the Liberty's {liberty:e} is no comparison");
    }
    let ratio = simulated / liberty;
    if (ratio - 1.0).abs() > TOLERANCE {
        bail!(
            "{what}: simulated {:.1} ps against the kit's Liberty {:.1} ps, a ratio of {ratio:.3}, outside {:.0} %",
            simulated * 1e12,
            liberty * 1e12,
            TOLERANCE * 100.0
        );
    }
    Ok(ratio)
}

pub struct Check {
    pub simulated: Simulated,
    pub liberty: Figures,
}

// every probe's delays against the kit's typ Liberty
pub fn check(simulated: Vec<Simulated>, stdcell: &Liberty) -> Result<Vec<Check>> {
    let mut checks = vec![];
    for found in simulated {
        let liberty = kit_cell(stdcell, &found.probe.arc, PROBE_LOAD, false)?;
        for (k, edge) in ["rising", "falling"].iter().enumerate() {
            let what = format!("{} {} {edge}", found.probe.arc.cell, found.probe.arc.output);
            agree(found.edges[k].delay, liberty.edges[k].delay, &what)?;
        }
        checks.push(Check { simulated: found, liberty });
    }
    Ok(checks)
}

// ENERGY AND LOAD
// How much a table's energy grows with the load, as a share of ½·C·V² per
// edge: near 1 where the table holds the load's switching energy, near 0
// where it leaves it out as ours do.

pub fn load_share(liberty: &Liberty, arc: &Arc, vdd: f64) -> Result<f64> {
    let tables = arc_tables(liberty, arc)?;
    let mut slopes = vec![];
    for table in &tables.energy {
        let (low, high) = (table.index_2[0], table.index_2[table.index_2.len() - 1]);
        if high <= low {
            bail!("{}: the energy table has one load", arc.cell);
        }
        let rise = (table.at(SLEW / liberty.time, high)? - table.at(SLEW / liberty.time, low)?) * liberty.energy;
        slopes.push(rise / ((high - low) * liberty.load));
    }
    Ok((slopes[0] + slopes[1]) / 2.0 / (vdd * vdd / 2.0))
}

// DOCUMENT

fn pf(farads: f64) -> String {
    let text = format!("{:.3}", farads * 1e12);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn ps(seconds: f64) -> String {
    format!("{:.1}", seconds * 1e12)
}

fn fj(joules: f64) -> String {
    format!("{:.1}", joules * 1e15)
}

fn share(value: f64) -> String {
    let text = format!("{value:.2}");
    if text == "-0.00" { "0.00".into() } else { text }
}

fn nw(watts: f64) -> String {
    format!("{:.3}", watts * 1e9)
}

fn table_head(out: &mut String) {
    writeln!(
        out,
        "| Cell | Load (pF) | Area (µm²) | Rise (ps) | Fall (ps) | Mismatch (ps) | Rise transition (ps) | Fall transition (ps) | Energy (fJ) | Leakage (nW) |"
    )
    .unwrap();
    writeln!(out, "|---|---|---|---|---|---|---|---|---|---|").unwrap();
}

fn table_row(out: &mut String, figures: &Figures, ours: bool) {
    let name = if ours { format!("**{}**", figures.name) } else { figures.name.clone() };
    writeln!(
        out,
        "| {name} | {} | {:.1} | {} | {} | {:+.1} | {} | {} | {} | {} |",
        pf(figures.load),
        figures.area,
        ps(figures.edges[0].delay),
        ps(figures.edges[1].delay),
        figures.mismatch() * 1e12,
        ps(figures.edges[0].transition),
        ps(figures.edges[1].transition),
        fj(figures.energy()),
        nw(figures.leakage)
    )
    .unwrap();
}

pub struct Run {
    pub tree: String,    // the tree that the command ran on
    pub liberty: String, // where our Liberty comes from
}

pub struct Shares {
    pub flop: f64,
    pub buffer: f64,
}

fn headline(sheet: &Sheet) -> Result<(&Figures, &Figures)> {
    let (registered, rivals) = sheet
        .rows
        .iter()
        .find(|(mine, _)| mine.name == "shodfr_bt")
        .ok_or_else(|| anyhow!("no figures of shodfr_bt at {}", sheet.side.corner.name))?;
    let chained = rivals.first().ok_or_else(|| anyhow!("no kit chain beside shodfr_bt"))?;
    Ok((registered, chained))
}

pub fn document(sheets: &[Sheet], checks: &[Check], shares: &Shares, run: &Run) -> Result<String> {
    let mut out = String::new();
    writeln!(
        out,
        "<!-- Generated by shoreflop compare (make compare) from the committed Liberty and LEFs, the kit's Liberty and ngspice runs of the kit's netlist; edit the generator, not this file. -->"
    )
    .unwrap();
    writeln!(out, "# Comparison with the kit's cells\n").unwrap();
    writeln!(
        out,
        "Every built cell stands here beside the nearest cells of the kit, at the same input slew of {:.2} ns and at our cell's rated load, \
at typ and slow. Our figures come from the committed Liberty ({}) and our areas from the committed LEFs. The kit's figures come from \
its own Liberty of the same corner. `make compare` (`shoreflop compare`) wrote this page on {}.\n",
        liberty::SPECIFY_SLEW_NS,
        run.liberty,
        run.tree
    )
    .unwrap();

    let mut slower = vec![];
    for sheet in sheets {
        let (registered, chained) = headline(sheet)?;
        slower.push(format!(
            "{} ps against {} ps at {} ({:.2} times)",
            ps(registered.slower()),
            ps(chained.slower()),
            sheet.side.corner.name,
            registered.slower() / chained.slower()
        ));
    }
    let (registered, chained) = headline(&sheets[0])?;
    writeln!(
        out,
        "The registered cell shodfr_bt is slower and far larger than the kit's sg13g2_dfrbp_1 driving sg13g2_buf_16 into the same {} pF. \
On the slower edge from CLK to PAD it takes {}, on {:.1} times the area.\n",
        pf(registered.load),
        slower.join(" and "),
        registered.area / chained.area
    )
    .unwrap();

    writeln!(out, "## How the figures are read\n").unwrap();
    writeln!(
        out,
        "- Table values are interpolated bilinearly between the index points around the point. A point outside a table's index fails the command, so nothing is extrapolated."
    )
    .unwrap();
    writeln!(
        out,
        "- Delays run from 50 % of the input to 50 % of the output, and the mismatch is the rise delay less the fall delay. \
Transitions are 20 % to 80 % in our Liberty and the kit's standard cells, and 10 % to 90 % in sg13g2_io, whose 0.15 ns input slew is a 10-90 % time too."
    )
    .unwrap();
    writeln!(
        out,
        "- Energy is the mean of the output pin's rise_power and fall_power from the arc's input, in the Liberty's energy unit \
(its capacitive load unit times its voltage unit squared, pJ in every library here). Where a cell gives one internal_power group for each supply pin \
(the sg13g2_io cells, vdd and iovdd), the groups are added. The mean of one rise and one fall does not depend on how a library splits a cycle's energy between the two edges."
    )
    .unwrap();
    let typ = &sheets[0];
    let (flop, _) = typ.rows.iter().find(|(mine, _)| mine.name == "shdfr").ok_or_else(|| anyhow!("no figures of shdfr"))?;
    let switching = flop.load * typ.side.corner.vdd * typ.side.corner.vdd / 2.0;
    writeln!(
        out,
        "- The tables differ in what that energy holds. Per edge, sg13g2_dfrbp_1's grows with its load by {} of ½·C·V² at typ, so it holds the load's switching energy. \
sg13g2_buf_16's grows by {} of it and, like ours, leaves the load out. The kit's figure beside shdfr is therefore high by about {} fJ at typ, ½·C·V² of its {} pF.",
        share(shares.flop),
        share(shares.buffer),
        fj(switching),
        pf(flop.load)
    )
    .unwrap();
    writeln!(
        out,
        "- Leakage is cell_leakage_power where the cell gives it (ours and the standard cells). The sg13g2_io cells give none, so theirs is, \
for each supply pin, the mean of the leakage_power groups with a `when`, added over vdd and iovdd."
    )
    .unwrap();
    writeln!(
        out,
        "- The chain sg13g2_dfrbp_1 + sg13g2_buf_16 takes clock-to-Q of dfrbp_1 into buf_16's input capacitance of the same edge, then buf_16 at dfrbp_1's output transition into the load. \
Areas, energies and leakages add. Q_N switches on the same clock edge, and its own internal_power is not added."
    )
    .unwrap();
    writeln!(out, "- Areas are in µm², ours from the LEFs (every cell is one pad slice wide) and the kit's from its Liberty.\n").unwrap();

    for sheet in sheets {
        let corner = &sheet.side.corner;
        writeln!(out, "## {}\n", corner.label()).unwrap();
        writeln!(out, "Each of our cells, in bold, is followed by the kit's cells set beside it.\n").unwrap();
        table_head(&mut out);
        let mut notes = vec![];
        for (mine, rivals) in &sheet.rows {
            table_row(&mut out, mine, true);
            for rival in rivals {
                table_row(&mut out, rival, false);
                notes.extend(rival.notes.iter().cloned());
            }
        }
        writeln!(out).unwrap();
        writeln!(
            out,
            "The sg13g2_io cells switch the pad from iovdd at {:.1} V, against our {:.2} V, and their figures stand unscaled.",
            sheet.io_rail, corner.vdd
        )
        .unwrap();
        for note in notes {
            writeln!(out, "At this corner {note}.").unwrap();
        }
        writeln!(out).unwrap();
    }

    writeln!(out, "## The method on a kit cell\n").unwrap();
    writeln!(
        out,
        "The tables above hold only if we read the kit's Liberty as we read ours. So the command also simulates kit cells from the kit's netlist \
(`sg13g2_stdcell.spice`) at typ with char's method: a straight input ramp whose 20-80 % time is {:.2} ns, 50 % delay thresholds, \
the corner's model sections and options, one ngspice thread and {} pF on the output. Energy is the supply's over an edge less the standing current, \
and less the load's C·V² on a rising output. Leakage is the mean over the input states of every source's power at a DC operating point. \
Every delay must lie within {:.0} % of the kit's Liberty, or the command fails. sg13g2_ebufn_2 is there because its edges differ by more than that, \
so an edge read the wrong way round would fail too. The other figures are shown without a limit. \
The kit's netlist is the cells' schematic, and the kit does not say whether its Liberty came from it or from extracted layouts.\n",
        liberty::SPECIFY_SLEW_NS,
        pf(PROBE_LOAD),
        TOLERANCE * 100.0
    )
    .unwrap();
    writeln!(out, "| Kit cell | Figure | Liberty | Simulated | Simulated / Liberty |").unwrap();
    writeln!(out, "|---|---|---|---|---|").unwrap();
    for check in checks {
        let cell = check.simulated.probe.arc.cell;
        let output = check.simulated.probe.arc.output;
        let mut line = |figure: String, liberty: f64, simulated: f64, show: &dyn Fn(f64) -> String| {
            writeln!(out, "| {cell} | {figure} | {} | {} | {:.3} |", show(liberty), show(simulated), simulated / liberty).unwrap();
        };
        for (k, edge) in ["rising", "falling"].iter().enumerate() {
            line(format!("delay, {output} {edge} (ps)"), check.liberty.edges[k].delay, check.simulated.edges[k].delay, &ps);
        }
        for (k, edge) in ["rising", "falling"].iter().enumerate() {
            line(format!("transition, {output} {edge} (ps)"), check.liberty.edges[k].transition, check.simulated.edges[k].transition, &ps);
        }
        let mean = (check.simulated.edges[0].energy + check.simulated.edges[1].energy) / 2.0;
        line("energy, mean of rise and fall (fJ)".into(), check.liberty.energy(), mean, &fj);
        if let Some(leakage) = check.simulated.leakage {
            line("leakage (nW)".into(), check.liberty.leakage, leakage, &nw);
        }
    }
    let points: Vec<String> = checks
        .iter()
        .enumerate()
        .map(|(k, c)| format!("{}{} for {}", c.simulated.points, if k == 0 { " time points" } else { "" }, c.simulated.probe.arc.cell))
        .collect();
    writeln!(out, "\nThe transients took {}.\n", points.join(" and ")).unwrap();

    writeln!(out, "## The HBTs\n").unwrap();
    writeln!(
        out,
        "What the npn13G2 pair adds to the edges at 1.2 V is set out in Sizing of the clamped stage, section What the HBTs contribute at 1.2 V."
    )
    .unwrap();
    Ok(out)
}

// RUN

fn git(arguments: &[&str]) -> Result<(bool, String)> {
    let output = Command::new("git").args(arguments).output().map_err(|error| anyhow!("cannot run git: {error}"))?;
    Ok((output.status.success(), String::from_utf8_lossy(&output.stdout).trim().to_string()))
}

fn git_text(arguments: &[&str]) -> Result<String> {
    match git(arguments)? {
        (true, text) => Ok(text),
        (false, _) => bail!("git {} failed", arguments.join(" ")),
    }
}

// The tree the command ran on, and where our Liberty comes from: the commit
// that last changed it and the first one that held the same files, since a
// commit may put back an earlier Liberty.
fn run_names(lib: &Path) -> Result<Run> {
    let head = git_text(&["rev-parse", "--short", "HEAD"]).context("the page names the tree it was written on")?;
    let changed = !git_text(&["status", "--porcelain", "--untracked-files=no"])?.is_empty();
    let tree = format!("the tree of commit {head}{}", if changed { " with changes" } else { "" });

    let lib = lib.to_str().ok_or_else(|| anyhow!("{} is not a path git can take", lib.display()))?;
    if !git_text(&["status", "--porcelain", "--", lib])?.is_empty() {
        return Ok(Run { tree, liberty: format!("`{lib}` with changes not yet committed") });
    }
    let commits: Vec<String> = git_text(&["log", "--format=%h", "--", lib])?.lines().map(str::to_string).collect();
    let last = commits.first().ok_or_else(|| anyhow!("git knows no commit of {lib}"))?;
    let mut first = last.clone();
    for commit in &commits[1..] {
        if git(&["diff", "--quiet", commit, last, "--", lib])?.0 {
            first = commit.clone();
        }
    }
    let liberty = if first == *last {
        format!("`{lib}` of commit {last}")
    } else {
        format!("`{lib}` as of commit {last}, the same files as commit {first}")
    };
    Ok(Run { tree, liberty })
}

pub fn command(out: &Path, lib: &Path, views: &Path, runs: &Path) -> Result<()> {
    let mut sheets = vec![];
    for side in &SIDES {
        sheets.push(gather(side, lib, views)?);
    }
    let typ = &SIDES[0];
    let stdcell = read(&kit_liberty(STDCELL, typ.stdcell)?, "the kit's library")?;
    let shares = Shares { flop: load_share(&stdcell, &DFRBP_1, typ.corner.vdd)?, buffer: load_share(&stdcell, &BUF_16, typ.corner.vdd)? };
    let simulated = simulate(&typ.corner, runs)?;
    let checks = check(simulated, &stdcell)?;
    for found in &checks {
        let s = &found.simulated;
        println!(
            "compare: {} at typ, {} rising {} ps against {} ps, falling {} ps against {} ps in the kit's Liberty",
            s.probe.arc.cell,
            s.probe.arc.output,
            ps(s.edges[0].delay),
            ps(found.liberty.edges[0].delay),
            ps(s.edges[1].delay),
            ps(found.liberty.edges[1].delay)
        );
    }
    let text = document(&sheets, &checks, &shares, &run_names(lib)?)?;
    if let Some(parent) = out.parent() {
        std::fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    }
    std::fs::write(out, text).with_context(|| format!("cannot write {}", out.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn message<T>(result: Result<T>) -> String {
        match result {
            Ok(_) => panic!("expected a failure"),
            Err(error) => format!("{error:#}"),
        }
    }

    fn cases() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/compare")
    }

    fn kit(family: &str, name: &str) -> Liberty {
        read(&kit_liberty(family, name).unwrap(), "the kit's library").unwrap()
    }

    // a variant of our small library, written where the tests run
    fn small(edit: impl Fn(String) -> String, name: &str) -> Result<Liberty> {
        let text = std::fs::read_to_string(cases().join("small.lib")).unwrap();
        let edited = edit(text.clone());
        assert!(name.starts_with("as_is") || edited != text, "{name}: the edit changed nothing");
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/tests/compare");
        std::fs::create_dir_all(&dir).unwrap();
        let path = dir.join(format!("{name}.lib"));
        std::fs::write(&path, edited).unwrap();
        read(&path, "test library")
    }

    const SAMPLE: Arc = Arc { cell: "sample_buf", output: "X", related: "A", kind: "combinational" };

    // TABLES

    #[test]
    fn the_kit_table_gives_its_own_value_at_a_grid_point() {
        let stdcell = kit(STDCELL, SIDES[0].stdcell);
        let tables = arc_tables(&stdcell, &BUF_16).unwrap();
        // cell_rise of sg13g2_buf_16, second row, second column
        assert_eq!(tables.delay[0].at(0.0966, 0.3744).unwrap(), 0.168776);
        assert_eq!(tables.delay[1].at(0.0186, 0.001).unwrap(), 0.0631229);
        assert_eq!(tables.delay[0].at(2.5074, 4.8).unwrap(), 1.25873);
    }

    #[test]
    fn between_grid_points_the_kit_table_agrees_with_a_hand_interpolation() {
        // bilinear between the four cell_rise values around 0.15 ns and 0.5 pF,
        // 0.168776 and 0.212744 at 0.0966 ns, 0.195208 and 0.238981 at 0.174 ns,
        // with weights 0.6899 in slew and 0.5032 in load between 0.3744 and 0.624 pF
        let stdcell = kit(STDCELL, SIDES[0].stdcell);
        let found = arc_tables(&stdcell, &BUF_16).unwrap().delay[0].at(0.15, 0.5).unwrap();
        assert!((found / 0.20907 - 1.0).abs() < 0.01, "{found}");

        // sg13g2_IOPadOut4mA cell_rise at 1 pF, between 1.51342 (0.1 ns) and 1.54356 (0.17 ns)
        let io = kit(IO, SIDES[0].io);
        let found = arc_tables(&io, &pad("sg13g2_IOPadOut4mA")).unwrap().delay[0].at(0.15, 1.0).unwrap();
        assert!((found / 1.53495 - 1.0).abs() < 0.01, "{found}");
    }

    #[test]
    fn a_point_outside_the_index_fails_rather_than_extrapolate() {
        let stdcell = kit(STDCELL, SIDES[0].stdcell);
        let tables = arc_tables(&stdcell, &BUF_16).unwrap();
        assert!(message(tables.delay[0].at(0.01, 0.5)).contains("lies outside the index"));
        assert!(message(tables.delay[0].at(0.15, 5.0)).contains("lies outside the index"));
        assert!(message(tables.delay[0].at(f64::NAN, 0.5)).contains("outside the index"));
    }

    #[test]
    fn the_small_library_reads_in_its_own_units() {
        let liberty = small(|text| text, "as_is_units").unwrap();
        let tables = arc_tables(&liberty, &SAMPLE).unwrap();
        let [rise, fall] = edges(&liberty, &tables, 0.15e-9, 1.5e-12).unwrap();
        assert!((rise.delay - 0.6e-9).abs() < 1e-15, "{rise:?}");
        assert!((fall.delay - 0.5e-9).abs() < 1e-15, "{fall:?}");
        assert!((rise.energy - 0.06e-12).abs() < 1e-18 && (fall.energy - 0.04e-12).abs() < 1e-18);
        assert_eq!(leakage(&liberty, liberty.cell("sample_buf").unwrap()).unwrap(), 250e-12);
    }

    // PICKS

    #[test]
    fn the_slower_edge_is_the_greater_in_either_order() {
        let figures = |rise: f64, fall: f64| Figures {
            name: "sample".into(),
            area: 1.0,
            load: 1e-12,
            edges: [Edge { delay: rise, transition: 1e-10, energy: 0.0 }, Edge { delay: fall, transition: 1e-10, energy: 0.0 }],
            leakage: 0.0,
            notes: vec![],
        };
        assert_eq!(figures(3e-10, 2e-10).slower(), 3e-10);
        assert_eq!(figures(2e-10, 3e-10).slower(), 3e-10);
        assert!((figures(3e-10, 2e-10).mismatch() - 1e-10).abs() < 1e-22);
        assert_eq!(greatest(&[1.0, 2.0]), 2.0);
        assert_eq!(greatest(&[2.0, 1.0]), 2.0);
    }

    #[test]
    fn the_least_common_load_is_the_greatest_first_load_in_either_order() {
        let liberty = small(|text| text, "as_is_least").unwrap();
        let mut tables = arc_tables(&liberty, &SAMPLE).unwrap();
        let later = Table::new(&[0.1, 0.2], &[0.8, 1.0, 2.0], &[0.3, 0.4, 0.6, 0.5, 0.6, 0.8], "later").unwrap();
        tables.delay[1] = later.clone();
        assert_eq!(tables.least_load(), 0.8);
        tables.delay[1] = tables.delay[0].clone();
        tables.delay[0] = later;
        assert_eq!(tables.least_load(), 0.8);
        assert!(message(Table::new(&[0.1, 0.2], &[2.0, 1.0], &[0.0; 4], "falling")).contains("does not rise"));
    }

    #[test]
    fn an_io_cell_is_read_at_the_least_load_of_its_tables() {
        let io = kit(IO, SIDES[0].io);
        let sixteen = kit_cell(&io, &pad("sg13g2_IOPadOut16mA"), 1e-12, true).unwrap();
        assert_eq!(sixteen.load, 1e-12);
        assert!(sixteen.notes.is_empty(), "{:?}", sixteen.notes);
        let thirty = kit_cell(&io, &pad("sg13g2_IOPadOut30mA"), 1e-12, true).unwrap();
        assert!((thirty.load - 2e-12).abs() < 1e-24);
        assert!(thirty.notes[0].contains("start at 2 pF"), "{:?}", thirty.notes);

        // a standard cell's table never moves the load
        let stdcell = kit(STDCELL, SIDES[0].stdcell);
        assert!(message(kit_cell(&stdcell, &DFRBP_1, 1e-12, false)).contains("outside the index"));

        // leakage of the IO cells: the mean of the conditioned groups, each supply
        let four = kit_cell(&io, &pad("sg13g2_IOPadOut4mA"), 1e-12, true).unwrap();
        let hand = (172.828 + 118.795) / 2.0 + (413.228 + 607.207) / 2.0;
        assert!((four.leakage / 1e-12 - hand).abs() < 1e-6, "{}", four.leakage);
    }

    #[test]
    fn the_flip_flop_energy_holds_its_load_and_the_buffer_energy_does_not() {
        let stdcell = kit(STDCELL, SIDES[0].stdcell);
        let flop = load_share(&stdcell, &DFRBP_1, corner::TYP.vdd).unwrap();
        let buffer = load_share(&stdcell, &BUF_16, corner::TYP.vdd).unwrap();
        assert!((flop - 1.0).abs() < 0.05, "{flop}");
        assert!(buffer.abs() < 0.05, "{buffer}");
        assert_eq!(share(-0.001), "0.00");
    }

    // FAILURES

    #[test]
    fn a_kit_cell_the_kit_lacks_fails_by_name() {
        let stdcell = kit(STDCELL, SIDES[0].stdcell);
        let nokit = Arc { cell: "nokit", ..BUF_16 };
        let text = message(kit_cell(&stdcell, &nokit, 0.5e-12, false));
        assert!(text.contains("sg13g2_stdcell_typ_1p20V_25C") && text.contains("has no cell nokit"), "{text}");
        let text = message(chain(&stdcell, &DFRBP_1, &nokit, "A", 1e-12));
        assert!(text.contains("has no cell nokit"), "{text}");

        let netlist = kit_netlist().unwrap();
        let spice = std::fs::read_to_string(&netlist).unwrap();
        assert_eq!(ports(&spice, "sg13g2_buf_16", &netlist).unwrap(), ["X", "A", "VDD", "VSS"]);
        assert!(message(ports(&spice, "nokit", &netlist)).contains("has no subcircuit nokit"));
    }

    #[test]
    fn a_missing_or_garbled_liberty_fails() {
        let text = message(read(&cases().join("nothing_here.lib"), "test library"));
        assert!(text.contains("cannot read"), "{text}");
        let text = message(read(&cases().join("garbled.lib"), "test library"));
        assert!(text.contains("not a Liberty library"), "{text}");

        let garbled = small(|text| text.replace("\"0.3, 0.4, 0.6\"", "\"0.3, 0.4x, 0.6\""), "garbled_value");
        assert!(message(garbled).contains("not a Liberty library"));
        let short = small(|text| text.replace("\"0.3, 0.4, 0.6\"", "\"0.3, 0.4\""), "short_row").unwrap();
        assert!(message(arc_tables(&short, &SAMPLE)).contains("holds 5 values for a 2 × 3 index"));
        let units = small(|text| text.replace("  capacitive_load_unit (1, pf);\n", ""), "no_load_unit");
        assert!(message(units).contains("no capacitive_load_unit"));
    }

    #[test]
    fn a_missing_table_pin_or_figure_fails() {
        let cut = small(|text| text.replace("fall_transition (delay_2x3)", "fall_transition_gone (delay_2x3)"), "no_fall_transition").unwrap();
        assert!(message(arc_tables(&cut, &SAMPLE)).contains("no fall_transition"));
        let cut = small(|text| text.replace("cell_rise (delay_2x3)", "cell_rise_gone (delay_2x3)"), "no_cell_rise").unwrap();
        assert!(message(arc_tables(&cut, &SAMPLE)).contains("no cell_rise"));

        let renamed = small(|text| text.replace("pin (X)", "pin (Y)"), "no_pin").unwrap();
        assert!(message(arc_tables(&renamed, &SAMPLE)).contains("sample_buf has no pin X"));

        let unpowered = small(|text| text.replace("internal_power ()", "internal_power_gone ()"), "no_power").unwrap();
        assert!(message(arc_tables(&unpowered, &SAMPLE)).contains("no internal_power"));

        let other = small(|text| text.replace("related_pin : \"A\";\n        rise_power", "related_pin : \"B\";\n        rise_power"), "other_power").unwrap();
        assert!(message(arc_tables(&other, &SAMPLE)).contains("no internal_power"));

        let unleaking = small(|text| text.replace("    cell_leakage_power : 250;\n", ""), "no_leakage").unwrap();
        assert!(message(leakage(&unleaking, unleaking.cell("sample_buf").unwrap())).contains("neither cell_leakage_power nor leakage_power"));

        let order = "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;";
        let reversed = "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;";
        let swapped = small(|text| text.replacen(order, reversed, 1), "swapped_template").unwrap();
        assert!(message(arc_tables(&swapped, &SAMPLE)).contains("not input slew and load"));

        let sequential = Arc { kind: "rising_edge", ..SAMPLE };
        let liberty = small(|text| text, "as_is_arcs").unwrap();
        assert!(message(arc_tables(&liberty, &sequential)).contains("0 rising_edge timing groups"));
    }

    // THE METHOD ON A KIT CELL

    #[test]
    fn the_simulated_kit_cells_agree_with_the_kit_liberty() {
        let runs = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/tests/compare");
        let stdcell = kit(STDCELL, SIDES[0].stdcell);
        let simulated = simulate(&corner::TYP, &runs).unwrap();
        let checks = check(simulated, &stdcell).unwrap();
        assert_eq!(checks.len(), PROBES.len());
        let init = std::fs::read_to_string(runs.join("compare_typ/.spiceinit")).unwrap();
        assert!(init.trim_end().ends_with("set num_threads=1"));

        for found in &checks {
            let (simulated, liberty) = (&found.simulated.edges, &found.liberty.edges);
            for k in 0..2 {
                let ratio = simulated[k].delay / liberty[k].delay;
                assert!((ratio - 1.0).abs() <= TOLERANCE, "{} edge {k}: {ratio}", found.simulated.probe.arc.cell);

                // twice the delay fails, and so does a ratio just past the tolerance
                assert!(agree(2.0 * simulated[k].delay, liberty[k].delay, "twice").is_err());
                let past = simulated[k].delay / (1.0 + TOLERANCE + 0.005);
                assert!(message(agree(simulated[k].delay, past, "past")).contains("outside 15 %"));
                let inside = simulated[k].delay / (1.0 + TOLERANCE - 0.005);
                agree(simulated[k].delay, inside, "inside").unwrap();
            }
        }

        // ebufn_2's edges differ by more than the tolerance, so a swap fails
        let tristate = checks.iter().find(|c| c.simulated.probe.arc.cell == EBUFN_2.cell).unwrap();
        let (simulated, liberty) = (&tristate.simulated.edges, &tristate.liberty.edges);
        assert!(agree(simulated[0].delay, liberty[1].delay, "swapped").is_err());
        assert!(agree(simulated[1].delay, liberty[0].delay, "swapped").is_err());

        let buffer = checks.iter().find(|c| c.simulated.probe.arc.cell == BUF_16.cell).unwrap();
        assert!(buffer.simulated.leakage.unwrap() > 0.0);
    }

    // DOCUMENT

    #[test]
    fn the_document_begins_with_its_notice_and_holds_every_cell() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let sheets: Vec<Sheet> = SIDES.iter().map(|side| gather(side, &root.join("lib"), &root.join("cells")).unwrap()).collect();
        let run = Run { tree: "a test tree".into(), liberty: "a test library".into() };
        let shares = Shares { flop: 1.0, buffer: 0.0 };
        let text = document(&sheets, &[], &shares, &run).unwrap();
        let first = text.lines().next().unwrap();
        assert!(first.starts_with("<!-- Generated by shoreflop compare") && first.contains("edit the generator, not this file. -->"), "{first}");
        for name in ["shdfr", "shbinv_nx1", "shbtri_nx1", "shodfr_bt"] {
            assert_eq!(text.matches(&format!("| **{name}** |")).count(), 2, "{name}");
        }
        for name in ["sg13g2_dfrbp_1", "sg13g2_dfrbp_1 + sg13g2_buf_16", "sg13g2_inv_16", "sg13g2_ebufn_2", "sg13g2_IOPadOut30mA"] {
            assert_eq!(text.matches(&format!("| {name} |")).count(), 2, "{name}");
        }
        assert!(text.contains("## slow 1.08 V 125 °C"));

        // the chain holds both cells' areas
        let (_, rivals) = &sheets[0].rows[3];
        assert!((rivals[0].area - (52.6176 + 45.36)).abs() < 1e-9, "{}", rivals[0].area);
    }
}
