use std::collections::BTreeSet;

use anyhow::{anyhow, bail, Result};

use crate::circuit::{self, Circuit, Device, Direction, Kind};
use crate::devices::DeviceTable;
use crate::router::rules::Power;
use crate::sym::{Edge, Group, Length, Pin, Placement, PowerLine, Rail, Sym, Tap};
use crate::template::{Template, GRID_X, GRID_X0, GRID_Y, GRID_Y0, SIDE_KEEPOUT, VDD_RAIL_ROW, VSS_RAIL_ROW};

// FLOORPLAN
// From the pad edge up: the N band, the VSS rail, the HBT band with the
// ballast and the decoupling, the VDD rail, the P band. Each HBT then sits between its own
// supply rails, and the clamp devices sit next to the rail they return to.

pub const CELL_GAP: i32 = 2;
pub const EDGE_ROWS: i32 = 2;
// a rail covers three node rows and keeps one free row on each side
pub const RAIL_ROWS: i32 = 5;
pub const STACK_PITCH: i32 = 6;
pub const MATCH_TOLERANCE: i64 = 500;
// Every registered cell routes CLK to this length, a few micrometres above the longest
// natural CLK route of the registered cells (44.58 um, in shodfr_bt), so that a small
// change of a stage's sizes, which moves that route, and the cells still to come can
// reach it too.
pub const CLOCK_LENGTH: i64 = 48_000;
pub const CLOCK_TOLERANCE: i64 = 250;

fn first_column() -> i32 {
    // outlines start on a column edge at least the keep-out in from the side
    (SIDE_KEEPOUT + GRID_X - 1) as i32 / GRID_X as i32
}

fn last_column(template: &Template) -> i32 {
    ((template.width - SIDE_KEEPOUT) / GRID_X) as i32
}

struct Band<'a> {
    devices: Vec<&'a Device>,
    // free columns between two cells
    gap: i32,
}

// Beside a strap cell a band leaves a channel for a power wire on Metal2
pub const STRAP_GAP: i32 = 5;

fn gap_between(band: &Band, left: &Device, right: &Device) -> i32 {
    if left.variant.strap || right.variant.strap {
        band.gap.max(STRAP_GAP)
    } else {
        band.gap
    }
}

fn band_width(band: &Band, table: &DeviceTable) -> Result<i32> {
    let mut width = 0;
    for (k, d) in band.devices.iter().enumerate() {
        width += table.get(&d.variant)?.cols;
        if k > 0 {
            width += gap_between(band, band.devices[k - 1], d);
        }
    }
    Ok(width)
}

fn band_height(band: &Band, table: &DeviceTable) -> Result<i32> {
    let mut height = 0;
    for d in &band.devices {
        height = height.max(table.get(&d.variant)?.rows);
    }
    Ok(height)
}

fn place_row(band: &Band, table: &DeviceTable, start: i32, row: i32, out: &mut Vec<Placement>) -> Result<i32> {
    let mut col = start;
    for (k, d) in band.devices.iter().enumerate() {
        if k > 0 {
            col += gap_between(band, band.devices[k - 1], d);
        }
        out.push(Placement {
            device: d.name.clone(),
            variant: d.variant.name(),
            col,
            row,
            nets: d.nets.clone(),
        });
        col += table.get(&d.variant)?.cols;
    }
    Ok(col)
}

fn place_at(device: &Device, col: i32, row: i32, out: &mut Vec<Placement>) {
    out.push(Placement {
        device: device.name.clone(),
        variant: device.variant.name(),
        col,
        row,
        nets: device.nets.clone(),
    });
}

// A cell with no stage stacks the k-th NMOS of the circuit under the k-th
// PMOS, centre on centre, so that a gate's input and output run straight
// across the HBT band. A PMOS that overflowed into the HBT band sits above its
// partner. Centres are kept doubled to stay in whole columns. Returns the
// column spans taken in the HBT band.
fn place_paired(
    n_band: &Band,
    q_band: &Band,
    p_band: &Band,
    table: &DeviceTable,
    (lo, hi): (i32, i32),
    [n_row, q_row, p_row]: [i32; 3],
    out: &mut Vec<Placement>,
) -> Result<Vec<(i32, i32)>> {
    // P band
    let mut p_centres = vec![];
    let mut col = lo + (hi - lo - band_width(p_band, table)?) / 2;
    for d in &p_band.devices {
        let cols = table.get(&d.variant)?.cols;
        place_at(d, col, p_row, out);
        p_centres.push(2 * col + cols);
        col += cols + p_band.gap;
    }

    // N band
    let mut n_centres = vec![];
    let mut next = lo;
    for (k, d) in n_band.devices.iter().enumerate() {
        let cols = table.get(&d.variant)?.cols;
        let col = p_centres.get(k).map_or(next, |centre| (centre - cols) / 2).max(next);
        if col + cols > hi {
            bail!("the N band needs {} columns beyond the slice once paired", col + cols - hi);
        }
        place_at(d, col, n_row, out);
        n_centres.push(2 * col + cols);
        next = col + cols + n_band.gap;
    }

    // HBT band
    let mut taken = vec![];
    let mut next = lo;
    for (k, d) in q_band.devices.iter().enumerate() {
        let cols = table.get(&d.variant)?.cols;
        let partner = match d.variant.kind {
            Kind::Pmos => n_centres.get(p_band.devices.len() + k),
            _ => None,
        };
        let col = partner.map_or(next, |centre| (centre - cols) / 2).max(next).min(hi - cols);
        if col < next {
            bail!("the HBT band has no room for {}", d.name);
        }
        place_at(d, col, q_row, out);
        taken.push((col, col + cols));
        next = col + cols + q_band.gap;
    }
    Ok(taken)
}

// Decoupling fills the HBT band on both sides of the pair, alternating NMOS and
// PMOS capacitors; each is added to the circuit so that the CDL lists it.
fn fill_decaps(
    circuit: &mut Circuit,
    table: &DeviceTable,
    spans: &[(i32, i32)],
    row: i32,
    height: i32,
    out: &mut Vec<Placement>,
) -> Result<()> {
    let kinds = [circuit::DECAP_N, circuit::DECAP_P];
    let mut count = 0;
    for &(from, to) in spans {
        let mut col = from;
        loop {
            let variant = kinds[count % 2];
            let cell = table.get(&variant)?;
            if cell.rows > height || col + cell.cols > to {
                break;
            }
            let name = format!("C{}", count + 1);
            let device = circuit::decap(&name, variant);
            out.push(Placement {
                device: name,
                variant: variant.name(),
                col,
                row,
                nets: device.nets.clone(),
            });
            circuit.devices.push(device);
            col += cell.cols + CELL_GAP;
            count += 1;
        }
    }
    Ok(())
}

fn terminal_columns(placements: &[Placement], table: &DeviceTable, circuit: &Circuit, net: &str) -> Result<Vec<i32>> {
    let mut cols = vec![];
    for p in placements {
        let device = circuit.devices.iter().find(|d| d.name == p.device).unwrap();
        let cell = table.get(&device.variant)?;
        for (terminal, n) in &p.nets {
            if n == net {
                cols.extend(cell.terminals[terminal].iter().map(|[i, _]| p.col + i));
            }
        }
    }
    cols.sort();
    Ok(cols)
}

// SUPPLY TAPS
// The stage's own supply terminals (a MOS source or drain, Qb's collector, Qa's emitter)
// carry the load current, so they route as a power net of their own to taps over the rail,
// which tie to the rail and the strap with cut arrays. Ties and the front end stay on the
// rail's plain net.

pub const SUPPLIES: [&str; 2] = ["VSS", "VDD"];
const CARRYING: [&str; 4] = ["S", "D", "C", "E"];
pub const TAP_COLUMNS: i32 = 6;
// columns kept free of stacks on each side of a tap
const TAP_CLEARANCE: i32 = 2;

pub fn stage_supply(supply: &str) -> String {
    format!("{supply}@stage")
}

fn supply_taps(circuit: &Circuit, table: &DeviceTable, template: &Template, placements: &mut [Placement]) -> Result<Vec<Tap>> {
    // a tap's outline runs from half a pitch left of its first column to half a pitch
    // right of its last, inside the rail
    let lo = ((SIDE_KEEPOUT - GRID_X0 + GRID_X / 2 + GRID_X - 1) / GRID_X) as i32;
    let hi = ((template.width - SIDE_KEEPOUT - GRID_X0 - GRID_X / 2) / GRID_X) as i32;
    let mut taps = vec![];
    for supply in SUPPLIES {
        let net = stage_supply(supply);
        let mut centres = vec![];
        for placement in placements.iter_mut().filter(|p| crate::current::STAGE.contains(&p.device.as_str())) {
            let device = circuit
                .devices
                .iter()
                .find(|d| d.name == placement.device)
                .ok_or_else(|| anyhow!("{}: placed device {} is not in the circuit", circuit.name, placement.device))?;
            let cell = table.get(&device.variant)?;
            for (terminal, on) in placement.nets.iter_mut() {
                if on != supply || !CARRYING.contains(&terminal.as_str()) {
                    continue;
                }
                *on = net.clone();
                let cols: Vec<i32> = cell.terminals[terminal.as_str()].iter().map(|[i, _]| placement.col + i).collect();
                let (first, last) = (*cols.iter().min().unwrap(), *cols.iter().max().unwrap());
                centres.push((first + last) / 2);
            }
        }
        centres.sort();
        let mut spans: Vec<(i32, i32)> = vec![];
        for centre in centres {
            let from = (centre - TAP_COLUMNS / 2 + 1).clamp(lo, hi - TAP_COLUMNS + 1);
            let to = from + TAP_COLUMNS - 1;
            match spans.last_mut() {
                Some(last) if from <= last.1 + 2 * TAP_CLEARANCE + 1 => last.1 = last.1.max(to),
                _ => spans.push((from, to)),
            }
        }
        taps.extend(spans.into_iter().map(|(from, to)| Tap { net: net.clone(), rail: supply.to_string(), from, to }));
    }
    Ok(taps)
}

pub fn floorplan(circuit: &mut Circuit, template: &Template, table: &DeviceTable) -> Result<Sym> {
    let logic: Vec<Device> = circuit.devices.clone();
    // A registered cell with a stage holds the flip-flop and the stage in the
    // same three bands.
    let registered = circuit.flip_flop.is_some() && circuit.drive.is_some();
    // Flip-flop cells abut their neighbours, as the access cells' pair checks
    // allow, so that the fifteen PMOS of shdfr fit the P band. One free column
    // would leave two NWells closer than NW.b allows.
    let gap = if circuit.flip_flop.is_some() { 0 } else { CELL_GAP };
    let kind = |kinds: &[Kind]| Band { devices: logic.iter().filter(|d| kinds.contains(&d.variant.kind)).collect(), gap };
    let mut n_band = kind(&[Kind::Nmos]);
    let mut q_band = kind(&[Kind::Npn, Kind::Rsil]);
    let mut p_band = kind(&[Kind::Pmos]);
    let has_stage = !q_band.devices.is_empty();

    // OVERFLOW
    // A band too wide for the slice hands its last devices (the front end and
    // the clamp chain, which the circuit lists after the stage) to the HBT
    // band, where they take the place of decoupling. A registered cell lists
    // the stage's P1 and Pb last, so they move first and sit beside Qb, in
    // circuit order.
    let (lo, hi) = (first_column(), last_column(template));
    let mut moved = vec![];
    for band in [&mut p_band, &mut n_band] {
        while band_width(band, table)? > hi - lo && band.devices.len() > 1 {
            moved.push(band.devices.pop().unwrap());
        }
    }
    if registered {
        moved.reverse();
        moved.extend(q_band.devices.drain(..));
        q_band.devices = moved;
    } else {
        q_band.devices.extend(moved);
    }

    // ROWS
    // The rails sit at fixed rows; each band hugs the rail it returns to and
    // keeps one free row beside the rail.
    let (h_n, h_q, h_p) = (
        band_height(&n_band, table)?,
        band_height(&q_band, table)?,
        band_height(&p_band, table)?,
    );
    let rows = template.rows();
    let n_row = VSS_RAIL_ROW - RAIL_ROWS / 2 - 1 - h_n + 1;
    let q_row = VSS_RAIL_ROW + RAIL_ROWS / 2 + 1;
    let q_space = (VDD_RAIL_ROW - RAIL_ROWS / 2) - q_row;
    let p_row = VDD_RAIL_ROW + RAIL_ROWS / 2 + 1;
    if n_row < EDGE_ROWS {
        bail!("{}: the N band needs {h_n} rows below the VSS rail", circuit.name);
    }
    if h_q > q_space {
        bail!("{}: the HBT band needs {h_q} rows and has {q_space}", circuit.name);
    }
    if p_row + h_p > rows - EDGE_ROWS {
        bail!("{}: the P band needs {h_p} rows above the VDD rail", circuit.name);
    }
    let (vss_row, vdd_row) = (VSS_RAIL_ROW, VDD_RAIL_ROW);

    // COLUMNS
    let widths = [band_width(&n_band, table)?, band_width(&q_band, table)?, band_width(&p_band, table)?];
    let widest = *widths.iter().max().unwrap();
    if widest > hi - lo {
        bail!("{}: a band needs {widest} columns and the slice has {}", circuit.name, hi - lo);
    }
    let start = lo + (hi - lo - widest) / 2;
    // A registered cell keeps its flip-flop at the same columns whatever the
    // stage's sizes: the N and P bands start at the left edge, and the HBT band
    // ends at the right one.
    let band_starts = if registered {
        [lo, hi - widths[1], lo]
    } else {
        [0, 1, 2].map(|k| start + (widest - widths[k]) / 2)
    };

    let mut placements = vec![];
    let spans = if has_stage {
        place_row(&n_band, table, band_starts[0], n_row, &mut placements)?;
        let q_start = band_starts[1];
        let q_end = place_row(&q_band, table, q_start, q_row, &mut placements)?;
        place_row(&p_band, table, band_starts[2], p_row, &mut placements)?;
        vec![(lo, q_start - CELL_GAP), (q_end + CELL_GAP, hi)]
    } else {
        let taken = place_paired(&n_band, &q_band, &p_band, table, (lo, hi), [n_row, q_row, p_row], &mut placements)
            .map_err(|error| anyhow!("{}: {error}", circuit.name))?;
        let mut spans = vec![];
        let mut from = lo;
        for (left, right) in taken {
            spans.push((from, left - CELL_GAP));
            from = right + CELL_GAP;
        }
        spans.push((from, hi));
        spans
    };
    // A registered cell with a stage takes no fill until the bank's transient shows that
    // fill moves PAD's arrival; every extracted finger slows each of its searches.
    if !registered {
        fill_decaps(circuit, table, &spans, q_row, q_space, &mut placements)?;
    }

    // SUPPLY TAPS
    let taps = if has_stage { supply_taps(circuit, table, template, &mut placements)? } else { vec![] };

    // RAILS
    // a stack keeps clear of every tap on its rail
    let stack_lo = ((SIDE_KEEPOUT + 250 - GRID_X0 + GRID_X - 1) / GRID_X) as i32;
    let stack_hi = ((template.width - SIDE_KEEPOUT - 250 - GRID_X0) / GRID_X) as i32;
    let stacks = |rail: &str| -> Vec<i32> {
        (stack_lo..=stack_hi)
            .step_by(STACK_PITCH as usize)
            .filter(|col| !taps.iter().any(|t: &Tap| t.rail == rail && *col >= t.from - TAP_CLEARANCE && *col <= t.to + TAP_CLEARANCE))
            .collect()
    };
    let rails = vec![
        Rail { net: "VSS".into(), row: vss_row, stacks: stacks("VSS") },
        Rail { net: "VDD".into(), row: vdd_row, stacks: stacks("VDD") },
    ];

    // PINS
    let mut pins = vec![];
    let mut taken: Vec<i32> = vec![];
    for port in &circuit.ports {
        let (layer, edge) = match port.direction {
            Direction::Input => ("Metal2", Edge::Inner),
            Direction::Output => ("Metal3", Edge::Outer),
            Direction::Supply => {
                pins.push(Pin {
                    net: port.name.clone(),
                    direction: Direction::Supply,
                    layer: "Metal5".into(),
                    edge: Edge::Inner,
                    col: 0,
                });
                continue;
            }
        };
        let cols = terminal_columns(&placements, table, circuit, &port.name)?;
        if cols.is_empty() {
            bail!("{}: port {} reaches no access node", circuit.name, port.name);
        }
        let mut col = cols[cols.len() / 2];
        while taken.iter().any(|t| (t - col).abs() < 3) {
            col += 3;
        }
        taken.push(col);
        pins.push(Pin { net: port.name.clone(), direction: port.direction, layer: layer.into(), edge, col });
    }

    // ROUTING ORDER
    let supplies = SUPPLIES;
    let mut order: Vec<String> = vec![];
    let mut seen = BTreeSet::new();
    let nets = circuit.nets();
    // a registered cell routes its flip-flop first, so that the stage never
    // moves the flip-flop's wires
    if let (true, Some(flip_flop)) = (registered, circuit.flip_flop) {
        for device in circuit::flip_flop_core(flip_flop)? {
            for (_, net) in &device.nets {
                if !supplies.contains(&net.as_str()) && seen.insert(net.clone()) {
                    order.push(net.clone());
                }
            }
        }
    }
    let stage_supplies: Vec<String> = SUPPLIES.iter().map(|s| stage_supply(s)).collect();
    for name in ["bu", "bd", "Y", "PAD", "eb"].iter().map(|n| n.to_string()).chain(stage_supplies) {
        let name = name.as_str();
        let tapped = taps.iter().any(|t| t.net == name);
        if (nets.contains(name) || tapped) && seen.insert(name.to_string()) {
            order.push(name.to_string());
        }
    }
    for device in &logic {
        for (_, net) in &device.nets {
            if !supplies.contains(&net.as_str()) && seen.insert(net.clone()) {
                order.push(net.clone());
            }
        }
    }
    order.extend(supplies.iter().map(|s| s.to_string()));

    // the HBT bases match; a cell with no stage has none
    let mut groups = vec![];
    if nets.contains("bu") && nets.contains("bd") {
        groups.push(Group {
            name: "base".into(),
            tolerance: MATCH_TOLERANCE,
            nets: vec!["bu".into(), "bd".into()],
        });
    }

    // CLOCK LENGTH
    let mut lengths = vec![];
    if circuit.flip_flop.is_some() {
        lengths.push(Length { net: "CLK".into(), target: CLOCK_LENGTH, tolerance: CLOCK_TOLERANCE });
    }

    Ok(Sym {
        cell: circuit.name.clone(),
        width: template.width,
        depth: template.depth,
        grid: [GRID_X, GRID_Y, GRID_X0, GRID_Y0],
        devices: placements,
        rails,
        taps,
        pins,
        pads: vec![],
        wires: vec![],
        order,
        groups,
        lengths,
    })
}

// POWER PATHS
// Every power-path net of a stage is drawn wide with cut arrays. A wire's landing is a
// square of its width and may not pass the landing that the stage's access cells take
// (landing_nm in the device table). The access cells take 1.7 um, but at 1 um and wider
// the router found no way to every terminal (the supply taps at 1 um, the output's or
// bd's middle straps at 1.1 to 1.7 um), so the wires are 0.96 um. The emitter ballast's
// net carries a fifth of the output's current.

pub const POWER_WIDTH: i64 = 960;
pub const POWER_CUTS: usize = 6;
const BALLAST_POWER: Power = Power { width: 600, cuts: 3 };

pub fn power_lines(circuit: &Circuit) -> Vec<PowerLine> {
    if circuit.drive.is_none() {
        return vec![];
    }
    let wide = Power { width: POWER_WIDTH, cuts: POWER_CUTS };
    let mut lines = vec![
        PowerLine { net: "bu".into(), power: wide },
        PowerLine { net: "bd".into(), power: wide },
        PowerLine { net: "eb".into(), power: BALLAST_POWER },
    ];
    for port in circuit.ports.iter().filter(|p| p.direction == Direction::Output) {
        lines.push(PowerLine { net: port.name.clone(), power: wide });
    }
    lines.extend(SUPPLIES.iter().map(|supply| PowerLine { net: stage_supply(supply), power: wide }));
    lines
}

// Every access cell with a terminal on a power net must take that net's landing
pub fn check_landings(sym: &Sym, lines: &[PowerLine], table: &DeviceTable) -> Result<()> {
    for placement in &sym.devices {
        let cell = table
            .devices
            .get(&placement.variant)
            .ok_or_else(|| anyhow!("{}: the device table has no access cell for {}", sym.cell, placement.variant))?;
        for (terminal, net) in &placement.nets {
            let Some(line) = lines.iter().find(|line| &line.net == net) else {
                continue;
            };
            match cell.landing_nm {
                Some(landing) if landing >= line.power.width => {}
                taken => bail!(
                    "{}: {}'s terminal {terminal} is on power net {net}, {} nm wide, but its access cell {} takes {}",
                    sym.cell,
                    placement.device,
                    line.power.width,
                    placement.variant,
                    taken.map_or("no power landing".to_string(), |nm| format!("a landing of {nm} nm"))
                ),
            }
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;

    use super::*;
    use crate::devices::{AccessCell, GridSpec};

    fn cell(landing_nm: Option<i64>) -> AccessCell {
        AccessCell {
            cell: "sf_x".into(),
            cols: 5,
            rows: 17,
            terminals: BTreeMap::new(),
            shapes: vec![],
            landing_nm,
        }
    }

    fn table() -> DeviceTable {
        DeviceTable {
            grid: GridSpec { px: 480, py: 420, x0: 240, y0: 210 },
            devices: BTreeMap::from([
                ("nmos_w2000_l130_ng1_strap".to_string(), cell(Some(1_700))),
                ("nmos_w2000_l130_ng2".to_string(), cell(None)),
            ]),
        }
    }

    fn sym(variant: &str) -> Sym {
        Sym::parse(&format!(
            "cell c\nslice 80000 30240\ngrid 480 420 240 210\n\
             device N3 {variant} 10 2 R0 D=bd G=bu S=VSS W=VSS\norder bd bu\n"
        ))
        .unwrap()
    }

    fn line(net: &str, width: i64) -> PowerLine {
        PowerLine { net: net.into(), power: Power { width, cuts: 6 } }
    }

    #[test]
    fn a_strap_cell_takes_power_wires_up_to_its_landing() {
        let lines = [line("bd", 1_700), line("bu", 960)];
        check_landings(&sym("nmos_w2000_l130_ng1_strap"), &lines, &table()).unwrap();
        let wide = [line("bd", 1_710)];
        let error = check_landings(&sym("nmos_w2000_l130_ng1_strap"), &wide, &table()).unwrap_err().to_string();
        assert!(error.contains("1710 nm wide") && error.contains("a landing of 1700 nm"), "{error}");
    }

    #[test]
    fn a_plain_cell_on_a_power_net_fails() {
        let error = check_landings(&sym("nmos_w2000_l130_ng2"), &[line("bu", 960)], &table()).unwrap_err().to_string();
        assert!(error.contains("terminal G is on power net bu") && error.contains("takes no power landing"), "{error}");
        // a plain cell off every power net passes
        check_landings(&sym("nmos_w2000_l130_ng2"), &[line("PAD", 960)], &table()).unwrap();
        let missing = check_landings(&sym("nmos_w9000_l130_ng9"), &[], &table()).unwrap_err().to_string();
        assert!(missing.contains("no access cell for nmos_w9000_l130_ng9"), "{missing}");
    }
}
