use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use crate::circuit::Direction;
use crate::devices::DeviceTable;
use crate::geom::{Layer, Rect};
use crate::router::{self, rules, Fixed, Grid, MatchGroup, NetSpec, Node, Problem, Routed, ShapeLayer, TargetLength};
use crate::sym::{Edge, PowerLine, Sym, SymFile};
use crate::template::{RAIL_WIDTH, SIDE_KEEPOUT, STRAP_WIDTH};
use crate::wiring;

// A drawn shape of the top cell, with the net it belongs to
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Drawn {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub rect: Rect,
}

pub struct Slice {
    pub sym: Sym,
    pub instances: Vec<(String, i64, i64)>,
    pub drawn: Vec<Drawn>,
    pub labels: Vec<Label>,
    pub problem: Problem,
}

const STACK_PAD: (i64, i64) = (500, 300);
// a tap's cut arrays keep the endcap enclosure of every via to the pad's ends
const TAP_ENCLOSURE: i64 = 50;
// pads meet minimum area alone and cover a landing in either orientation
const PAD_M1: (i64, i64) = (310, 310);
const PAD_MN: (i64, i64) = (390, 390);

fn router_layer(layer: Layer) -> Option<ShapeLayer> {
    match layer {
        Layer::Metal1 => Some(ShapeLayer::Metal1),
        Layer::Metal2 => Some(ShapeLayer::Metal2),
        Layer::Metal3 => Some(ShapeLayer::Metal3),
        Layer::Via1 => Some(ShapeLayer::Via1),
        Layer::Via2 => Some(ShapeLayer::Via2),
        _ => None,
    }
}

pub fn kit_layer(layer: ShapeLayer) -> Layer {
    match layer {
        ShapeLayer::Metal1 => Layer::Metal1,
        ShapeLayer::Metal2 => Layer::Metal2,
        ShapeLayer::Metal3 => Layer::Metal3,
        ShapeLayer::Via1 => Layer::Via1,
        ShapeLayer::Via2 => Layer::Via2,
    }
}

fn node(layer: router::Layer, i: i32, j: i32) -> Node {
    Node { layer, i, j }
}

// the cut and landing sizes come from the router's rule table
fn via_size() -> i64 {
    rules::VIA1.size.value
}

fn landing() -> i64 {
    rules::drawn(router::Layer::M2).landing
}

fn routing_layer(name: &str, what: &str) -> Result<(Layer, router::Layer)> {
    match name {
        "Metal1" => Ok((Layer::Metal1, router::Layer::M1)),
        "Metal2" => Ok((Layer::Metal2, router::Layer::M2)),
        "Metal3" => Ok((Layer::Metal3, router::Layer::M3)),
        other => bail!("{what} on {other}: only Metal1 to Metal3 are routed"),
    }
}

// PLACE AND DRAW THE FIXED PARTS

pub fn prepare(sym: &Sym, power: &[PowerLine], table: &DeviceTable) -> Result<Slice> {
    let [px, py, x0, y0] = sym.grid;
    let grid = Grid {
        x0,
        y0,
        px,
        py,
        ni: ((sym.width - x0) / px + 1) as i32,
        nj: ((sym.depth - y0) / py + 1) as i32,
    };
    let window = Rect::new(SIDE_KEEPOUT, 0, sym.width - SIDE_KEEPOUT, sym.depth);
    let mut drawn: Vec<Drawn> = vec![];
    let mut labels = vec![];
    let mut instances = vec![];
    let mut terminals: BTreeMap<String, Vec<Vec<Node>>> = BTreeMap::new();

    // DEVICES
    for placement in &sym.devices {
        let cell = table
            .devices
            .get(&placement.variant)
            .ok_or_else(|| anyhow!("device {} uses {}, which the device table lacks", placement.device, placement.variant))?;
        let (dx, dy) = (placement.col as i64 * px, placement.row as i64 * py);
        instances.push((cell.cell.clone(), dx, dy));
        let net_of = |terminal: &str| -> Result<String> {
            placement
                .nets
                .iter()
                .find(|(t, _)| t == terminal)
                .map(|(_, n)| n.clone())
                .ok_or_else(|| anyhow!("device {} leaves terminal {terminal} unconnected", placement.device))
        };
        for (terminal, nodes) in &cell.terminals {
            let net = net_of(terminal)?;
            let nodes = nodes
                .iter()
                .map(|[i, j]| node(router::Layer::M2, placement.col + i, placement.row + j))
                .collect();
            terminals.entry(net).or_default().push(nodes);
        }
        for shape in &cell.shapes {
            let layer = shape.layer();
            let net = match &shape.terminal {
                Some(t) => Some(net_of(t)?),
                None => None,
            };
            // kept for the router's obstructions only; the instance carries the drawing
            if router_layer(layer).is_some() {
                drawn.push(Drawn { layer, rect: shape.rect().shift(dx, dy), net });
            }
        }
    }
    let device_shapes = drawn.len();

    // RAILS, STACKS AND STRAPS
    for rail in &sym.rails {
        let (yc, row) = (grid.y(rail.row), rail.row);
        let rect = Rect::new(window.x0, yc - RAIL_WIDTH / 2, window.x1, yc + RAIL_WIDTH / 2);
        drawn.push(Drawn { layer: Layer::Metal1, rect, net: Some(rail.net.clone()) });
        let mut nodes = vec![];
        for j in row - 1..=row + 1 {
            for i in 0..grid.ni {
                let x = grid.x(i);
                if x - landing() / 2 >= rect.x0 && x + landing() / 2 <= rect.x1 {
                    nodes.push(node(router::Layer::M1, i, j));
                }
            }
        }
        for &i in &rail.stacks {
            let x = grid.x(i);
            for layer in [Layer::Via1, Layer::Via2, Layer::Via3, Layer::Via4] {
                drawn.push(Drawn { layer, rect: Rect::centred(x, yc, via_size(), via_size()), net: Some(rail.net.clone()) });
            }
            for layer in [Layer::Metal2, Layer::Metal3, Layer::Metal4] {
                drawn.push(Drawn {
                    layer,
                    rect: Rect::centred(x, yc, STACK_PAD.0, STACK_PAD.1),
                    net: Some(rail.net.clone()),
                });
            }
            nodes.push(node(router::Layer::M2, i, row));
            nodes.push(node(router::Layer::M3, i, row));
        }
        let strap = Rect::new(0, yc - STRAP_WIDTH / 2, sym.width, yc + STRAP_WIDTH / 2);
        if strap.y0 < 0 || strap.y1 > sym.depth {
            bail!("the {} strap leaves the slice", rail.net);
        }
        drawn.push(Drawn { layer: Layer::Metal5, rect: strap, net: Some(rail.net.clone()) });
        labels.push(Label { layer: Layer::Metal5, text: rail.net.clone(), rect: strap });
        terminals.entry(rail.net.clone()).or_default().insert(0, nodes);
    }

    // SUPPLY TAPS
    for tap in &sym.taps {
        let rail = sym
            .rails
            .iter()
            .find(|r| r.net == tap.rail)
            .ok_or_else(|| anyhow!("the tap of {} stands on {}, which has no rail", tap.net, tap.rail))?;
        let yc = grid.y(rail.row);
        let rect = Rect::new(grid.x(tap.from) - px / 2, yc - RAIL_WIDTH / 2, grid.x(tap.to) + px / 2, yc + RAIL_WIDTH / 2);
        if !window.contains(&rect) {
            bail!("the tap of {} leaves the rail", tap.net);
        }
        let (size, pitch) = (via_size(), via_size() + rules::VIA1.space.value);
        let columns = (rect.width() - 2 * TAP_ENCLOSURE + rules::VIA1.space.value) / pitch;
        let first = (rect.x0 + rect.x1) / 2 - (columns - 1) * pitch / 2;
        for layer in [Layer::Via1, Layer::Via2, Layer::Via3, Layer::Via4] {
            for k in 0..columns {
                for y in [yc - pitch / 2, yc + pitch / 2] {
                    drawn.push(Drawn { layer, rect: Rect::centred(first + k * pitch, y, size, size), net: Some(tap.net.clone()) });
                }
            }
        }
        for layer in [Layer::Metal2, Layer::Metal3, Layer::Metal4] {
            drawn.push(Drawn { layer, rect, net: Some(tap.net.clone()) });
        }
        let nodes = (tap.from..=tap.to)
            .flat_map(|i| [node(router::Layer::M2, i, rail.row), node(router::Layer::M3, i, rail.row)])
            .collect();
        terminals.entry(tap.net.clone()).or_default().push(nodes);
    }

    // SIGNAL PINS
    for pin in &sym.pins {
        if pin.direction == Direction::Supply {
            if !sym.rails.iter().any(|r| r.net == pin.net) {
                bail!("supply pin {} has no rail", pin.net);
            }
            continue;
        }
        let x = grid.x(pin.col);
        // as wide as a landing, so that every landing on a pin node lies inside the pin; a
        // power output as wide as its wires, reached at the lowest row whose landing stays
        // inside the slice
        let wide = power.iter().find(|line| line.net == pin.net).map(|line| line.power.width);
        if let (Some(width), Edge::Outer) = (wide, pin.edge) {
            let half = (width / 2).max(landing() / 2);
            let row = ((half - grid.y0 + grid.py - 1) / grid.py).max(0) as i32;
            let layer = Layer::from_name(&pin.layer).filter(|l| *l == Layer::Metal3);
            let layer = layer.ok_or_else(|| anyhow!("pin {} on the outer edge must be on Metal3", pin.net))?;
            let rect = Rect::new(x - half, 0, x + half, grid.y(row) + half);
            if !window.contains(&rect) {
                bail!("pin {} lies in a side keep-out", pin.net);
            }
            drawn.push(Drawn { layer, rect, net: Some(pin.net.clone()) });
            labels.push(Label { layer, text: pin.net.clone(), rect });
            terminals.entry(pin.net.clone()).or_default().insert(0, vec![node(router::Layer::M3, pin.col, row)]);
            continue;
        }
        let half = landing() / 2;
        let (layer, route_layer, rect, rows) = match pin.edge {
            Edge::Inner => {
                let rows = [grid.nj - 2, grid.nj - 1];
                let layer = Layer::from_name(&pin.layer).filter(|l| *l == Layer::Metal2);
                let layer = layer.ok_or_else(|| anyhow!("pin {} on the inner edge must be on Metal2", pin.net))?;
                (layer, router::Layer::M2, Rect::new(x - half, grid.y(rows[0]) - 100, x + half, sym.depth), rows)
            }
            Edge::Outer => {
                let rows = [0, 1];
                let layer = Layer::from_name(&pin.layer).filter(|l| *l == Layer::Metal3);
                let layer = layer.ok_or_else(|| anyhow!("pin {} on the outer edge must be on Metal3", pin.net))?;
                (layer, router::Layer::M3, Rect::new(x - half, 0, x + half, grid.y(rows[1]) + 100), rows)
            }
        };
        if !window.contains(&rect) {
            bail!("pin {} lies in a side keep-out", pin.net);
        }
        drawn.push(Drawn { layer, rect, net: Some(pin.net.clone()) });
        labels.push(Label { layer, text: pin.net.clone(), rect });
        terminals
            .entry(pin.net.clone())
            .or_default()
            .insert(0, rows.iter().map(|&j| node(route_layer, pin.col, j)).collect());
    }

    // PADS
    for pad in &sym.pads {
        let (layer, route_layer) = routing_layer(&pad.layer, &format!("pad of {}", pad.net))?;
        let (w, h) = if layer == Layer::Metal1 { PAD_M1 } else { PAD_MN };
        let rect = Rect::centred(grid.x(pad.col), grid.y(pad.row), w, h);
        if !window.contains(&rect) {
            bail!("pad of {} lies outside the routing window", pad.net);
        }
        drawn.push(Drawn { layer, rect, net: Some(pad.net.clone()) });
        terminals.entry(pad.net.clone()).or_default().push(vec![node(route_layer, pad.col, pad.row)]);
    }

    // WIRES
    for wire in &sym.wires {
        let (layer, route_layer) = routing_layer(&wire.layer, &format!("wire of {}", wire.net))?;
        let half = rules::drawn(route_layer).wire / 2;
        let (c0, c1) = (wire.from.0.min(wire.to.0), wire.from.0.max(wire.to.0));
        let (r0, r1) = (wire.from.1.min(wire.to.1), wire.from.1.max(wire.to.1));
        let rect = Rect::new(grid.x(c0) - half, grid.y(r0) - half, grid.x(c1) + half, grid.y(r1) + half);
        if !window.contains(&rect) {
            bail!("wire of {} lies outside the routing window", wire.net);
        }
        drawn.push(Drawn { layer, rect, net: Some(wire.net.clone()) });
        let mut nodes = vec![];
        for i in c0..=c1 {
            for j in r0..=r1 {
                nodes.push(node(route_layer, i, j));
            }
        }
        terminals.entry(wire.net.clone()).or_default().push(nodes);
    }

    // THE ROUTING PROBLEM
    let mut nets = vec![];
    let mut listed = BTreeSet::new();
    for name in &sym.order {
        let terms = terminals
            .get(name)
            .ok_or_else(|| anyhow!("net {name} of the routing order has no terminal"))?;
        listed.insert(name.clone());
        nets.push(NetSpec { name: name.clone(), terminals: terms.clone(), power: None });
    }
    if let Some(missing) = terminals.keys().find(|n| !listed.contains(*n)) {
        bail!("net {missing} is missing from the routing order");
    }
    for line in power {
        let net = nets
            .iter_mut()
            .find(|net| net.name == line.net)
            .ok_or_else(|| anyhow!("power line of {}, which the routing order lacks", line.net))?;
        net.power = Some(line.power);
    }
    let fixed = drawn
        .iter()
        .filter_map(|d| router_layer(d.layer).map(|layer| Fixed { layer, rect: d.rect, net: d.net.clone() }))
        .collect();
    let groups = sym
        .groups
        .iter()
        .map(|g| MatchGroup { name: g.name.clone(), nets: g.nets.clone(), tolerance: g.tolerance })
        .collect();
    let targets = sym
        .lengths
        .iter()
        .map(|l| TargetLength { net: l.net.clone(), target: l.target, tolerance: l.tolerance })
        .collect();
    let problem = Problem { grid, window, fixed, nets, groups, targets };

    // the device shapes are drawn by their instances
    drawn.drain(..device_shapes);
    Ok(Slice { sym: sym.clone(), instances, drawn, labels, problem })
}

pub fn report(slice: &Slice, routed: &Routed) -> String {
    let mut out = String::new();
    writeln!(out, "# Route report of {} written by shoreflop route", slice.sym.cell).unwrap();
    writeln!(out, "net length_um").unwrap();
    for (net, length) in &routed.lengths {
        writeln!(out, "{net} {:.2}", *length as f64 / 1000.0).unwrap();
    }
    writeln!(out, "{}", wiring::HEADER).unwrap();
    for (net, rows) in wiring::rows(&routed.shapes) {
        for row in rows {
            writeln!(out, "{net} {row}").unwrap();
        }
    }
    writeln!(out, "group spread_um tolerance_um").unwrap();
    for group in &slice.sym.groups {
        let spread = routed.spreads.get(&group.name).copied().unwrap_or(0);
        writeln!(out, "{} {:.2} {:.2}", group.name, spread as f64 / 1000.0, group.tolerance as f64 / 1000.0).unwrap();
    }
    writeln!(out, "{}", wiring::TARGET_HEADER).unwrap();
    let um = |nm: i64| nm as f64 / 1000.0;
    for wanted in &slice.sym.lengths {
        let length = routed.lengths.get(&wanted.net).copied().unwrap_or(0);
        writeln!(out, "{} {:.2} {:.2} {:.2}", wanted.net, um(length), um(wanted.target), um(wanted.tolerance)).unwrap();
    }
    out
}

// GDS

fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    let points = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: points.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
        ..Default::default()
    })
}

fn referenced(library: &GdsLibrary, name: &str, out: &mut BTreeSet<String>) -> Result<()> {
    if !out.insert(name.to_string()) {
        return Ok(());
    }
    let found = library
        .structs
        .iter()
        .find(|s| s.name == name)
        .ok_or_else(|| anyhow!("devices.gds has no cell {name}"))?;
    for elem in &found.elems {
        match elem {
            GdsElement::GdsStructRef(r) => referenced(library, &r.name, out)?,
            GdsElement::GdsArrayRef(r) => referenced(library, &r.name, out)?,
            _ => {}
        }
    }
    Ok(())
}

pub fn write_gds(slice: &Slice, routed: &Routed, devices: &GdsLibrary) -> Result<GdsLibrary> {
    let mut library = GdsLibrary::new("shoreflop");
    library.units = GdsUnits::new(1e-3, 1e-9);

    let mut needed = BTreeSet::new();
    for (cell, _, _) in &slice.instances {
        referenced(devices, cell, &mut needed)?;
    }
    for s in &devices.structs {
        if needed.contains(&s.name) {
            library.structs.push(s.clone());
        }
    }

    let mut top = GdsStruct::new(slice.sym.cell.clone());
    for (cell, x, y) in &slice.instances {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: cell.clone(),
            xy: GdsPoint::new(*x as i32, *y as i32),
            ..Default::default()
        }));
    }
    for d in &slice.drawn {
        top.elems.push(boundary(d.layer.gds(), &d.rect));
    }
    for shape in &routed.shapes {
        top.elems.push(boundary(kit_layer(shape.layer).gds(), &shape.rect));
    }
    for label in &slice.labels {
        let pin = label.layer.pin_gds().unwrap();
        let text = label.layer.text_gds().unwrap();
        top.elems.push(boundary(pin, &label.rect));
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: text.0,
            texttype: text.1,
            xy: GdsPoint::new(
                ((label.rect.x0 + label.rect.x1) / 2) as i32,
                ((label.rect.y0 + label.rect.y1) / 2) as i32,
            ),
            ..Default::default()
        }));
    }
    top.elems.push(boundary(Layer::PrBoundary.gds(), &Rect::new(0, 0, slice.sym.width, slice.sym.depth)));
    library.structs.push(top);
    Ok(library)
}

pub fn route_cell(sym_path: &Path, table: &DeviceTable, devices_gds: &Path, out_dir: &Path) -> Result<()> {
    let SymFile { sym, power } = SymFile::load(sym_path)?;
    let slice = prepare(&sym, &power, table)?;
    let routed = router::route(&slice.problem).map_err(|e| anyhow!("{}: {e}", sym.cell))?;
    let devices = GdsLibrary::load(devices_gds)
        .map_err(|e| anyhow!("cannot read {}: {e:?}", devices_gds.display()))?;
    let library = write_gds(&slice, &routed, &devices)?;
    std::fs::create_dir_all(out_dir).with_context(|| format!("cannot create {}", out_dir.display()))?;
    let gds = out_dir.join(format!("{}.gds", sym.cell));
    library.save(&gds).map_err(|e| anyhow!("cannot write {}: {e:?}", gds.display()))?;
    let text = report(&slice, &routed);
    std::fs::write(out_dir.join(format!("{}.route.txt", sym.cell)), &text)?;
    print!("{text}");

    // the report read back against the power lines
    let table: Vec<(String, router::Power)> = power.iter().map(|line| (line.net.clone(), line.power)).collect();
    wiring::meets_table(&wiring::read(&text)?, &table).with_context(|| format!("{}: route report", sym.cell))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::devices::{AccessCell, GridSpec, ShapeSpec};
    use crate::sym::Length;

    // one access cell: a Metal2 bar over nodes (1,1) and (2,1)
    fn table() -> DeviceTable {
        let bar = ShapeSpec { layer: "Metal2".into(), rect: [575, 510, 1345, 710], terminal: Some("T".into()) };
        let cell = AccessCell {
            cell: "sf_bar".into(),
            cols: 4,
            rows: 3,
            terminals: BTreeMap::from([("T".to_string(), vec![[1, 1], [2, 1]])]),
            shapes: vec![bar],
            landing_nm: None,
        };
        DeviceTable {
            grid: GridSpec { px: 480, py: 420, x0: 240, y0: 210 },
            devices: BTreeMap::from([("ptap1_w1000_l1000".to_string(), cell)]),
        }
    }

    fn devices() -> GdsLibrary {
        let mut library = GdsLibrary::new("devices");
        let mut cell = GdsStruct::new("sf_bar");
        cell.elems.push(boundary(Layer::Metal2.gds(), &Rect::new(575, 510, 1345, 710)));
        library.structs.push(cell);
        library
    }

    fn sym() -> Sym {
        Sym::parse(
            "cell pair\nslice 9600 4200\ngrid 480 420 240 210\n\
             device X1 ptap1_w1000_l1000 3 2 R0 T=n\n\
             device X2 ptap1_w1000_l1000 12 5 R0 T=n\n\
             pin n output Metal3 outer 9\norder n\n",
        )
        .unwrap()
    }

    // a tap over a VSS rail on row 5, joined by X1's terminal
    fn tapped(tap: &str) -> Result<Slice> {
        let text = format!(
            "cell tapped\nslice 9600 4200\ngrid 480 420 240 210\n\
             device X1 ptap1_w1000_l1000 3 1 R0 T=VSS@stage\n\
             rail VSS 5 15\n{tap}\npin VSS supply Metal5 inner 0\norder VSS@stage VSS\n"
        );
        prepare(&Sym::parse(&text).unwrap(), &[], &table())
    }

    #[test]
    fn a_tap_draws_two_rows_of_cuts_on_every_via_inside_its_pads() {
        let slice = tapped("tap VSS@stage VSS 6 11").unwrap();
        let own = |layer: Layer| -> Vec<Rect> {
            slice.drawn.iter().filter(|d| d.layer == layer && d.net.as_deref() == Some("VSS@stage")).map(|d| d.rect).collect()
        };
        // six columns, 2,880 nm: seven cuts at a 410 nm pitch fit with their endcaps
        let pad = own(Layer::Metal2);
        assert_eq!(pad, vec![Rect::new(2_880, 1_785, 5_760, 2_835)]);
        for layer in [Layer::Via1, Layer::Via2, Layer::Via3, Layer::Via4] {
            let cuts = own(layer);
            assert_eq!(cuts.len(), 14, "{layer:?}");
            assert!(cuts.iter().all(|cut| pad[0].grow(-50).contains(cut)), "{layer:?}");
        }
        assert_eq!(own(Layer::Metal3), pad);
        assert_eq!(own(Layer::Metal4), pad);
        let net = slice.problem.nets.iter().find(|n| n.name == "VSS@stage").unwrap();
        assert_eq!(net.terminals.len(), 2);
    }

    #[test]
    fn a_tap_off_its_rail_fails() {
        let message = |tap: &str| format!("{:#}", tapped(tap).err().expect("expected a failure"));
        assert!(message("tap VSS@stage VDD 6 11").contains("stands on VDD, which has no rail"));
        assert!(message("tap VSS@stage VSS 0 5").contains("leaves the rail"));
    }

    #[test]
    fn gds_reads_back_with_the_same_shapes_and_labels() {
        let slice = prepare(&sym(), &[], &table()).unwrap();
        let routed = router::route(&slice.problem).unwrap();
        let written = write_gds(&slice, &routed, &devices()).unwrap();
        let path = std::env::temp_dir().join(format!("shoreflop-readback-{}.gds", std::process::id()));
        written.save(&path).unwrap();
        let read = GdsLibrary::load(&path).unwrap();
        std::fs::remove_file(&path).unwrap();

        assert_eq!(read.structs.len(), 2);
        for (a, b) in written.structs.iter().zip(&read.structs) {
            assert_eq!(a.name, b.name);
            assert_eq!(a.elems, b.elems);
        }
        let top = read.structs.iter().find(|s| s.name == "pair").unwrap();
        let labels: Vec<&str> = top
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsTextElem(t) => Some(t.string.as_str()),
                _ => None,
            })
            .collect();
        assert_eq!(labels, vec!["n"]);
        let refs = top.elems.iter().filter(|e| matches!(e, GdsElement::GdsStructRef(_))).count();
        assert_eq!(refs, 2);
    }

    #[test]
    fn report_reads_back_with_the_routed_wiring() {
        let slice = prepare(&sym(), &[], &table()).unwrap();
        let routed = router::route(&slice.problem).unwrap();
        let read = wiring::read(&report(&slice, &routed)).unwrap();
        assert_eq!(read.lengths["n"], routed.lengths["n"] as f64 / 1000.0);
        assert_eq!(read.nets, wiring::rows(&routed.shapes));
        assert!(read.nets["n"].iter().any(|row| row.layer.is_metal()));
    }

    #[test]
    fn report_gives_the_width_and_cuts_of_a_power_net() {
        let power = [PowerLine { net: "n".into(), power: router::Power { width: 480, cuts: 2 } }];
        let slice = prepare(&sym(), &power, &table()).unwrap();
        let routed = router::route(&slice.problem).unwrap();
        let read = wiring::read(&report(&slice, &routed)).unwrap();
        let rows = &read.nets["n"];
        assert!(rows.iter().any(|row| row.layer.is_metal()));
        for row in rows {
            let expected =
                if row.layer.is_metal() { wiring::Least::Width(480) } else { wiring::Least::Cuts(2) };
            assert_eq!(row.least, expected, "{:?}", row.layer);
        }

        let stranger = [PowerLine { net: "m".into(), power: router::Power { width: 480, cuts: 2 } }];
        assert!(prepare(&sym(), &stranger, &table()).is_err());
    }

    #[test]
    fn report_gives_the_target_beside_the_length() {
        let slice = prepare(&sym(), &[], &table()).unwrap();
        let plain = router::route(&slice.problem).unwrap();
        let natural = plain.lengths["n"];
        let text = report(&slice, &plain);
        assert!(text.ends_with(&format!("{}\n", wiring::TARGET_HEADER)), "{text}");

        let mut targeted = sym();
        let target = natural + 3_000;
        targeted.lengths.push(Length { net: "n".into(), target, tolerance: 250 });
        let slice = prepare(&targeted, &[], &table()).unwrap();
        let routed = router::route(&slice.problem).unwrap();
        let length = routed.lengths["n"];
        assert!((length - target).abs() <= 250, "{natural} {length}");
        let text = report(&slice, &routed);
        let row = format!("n {:.2} {:.2} 0.25\n", length as f64 / 1000.0, target as f64 / 1000.0);
        assert!(text.ends_with(&format!("{}\n{row}", wiring::TARGET_HEADER)), "{text}");
        let read = wiring::read(&text).unwrap();
        assert_eq!(read.targets["n"].length, read.lengths["n"]);
        assert_eq!(read.targets["n"].target, target as f64 / 1000.0);

        let mut past = targeted.clone();
        past.lengths[0].target = natural - 1_000;
        let slice = prepare(&past, &[], &table()).unwrap();
        let failure = router::route(&slice.problem).unwrap_err();
        assert!(matches!(failure, router::RouteError::OffTarget { length, .. } if length == natural));
    }

    #[test]
    fn a_net_left_out_of_the_order_fails() {
        let mut s = sym();
        s.order.clear();
        assert!(prepare(&s, &[], &table()).is_err());
    }

    #[test]
    fn an_unknown_variant_fails() {
        let mut s = sym();
        s.devices[0].variant = "nmos_w1_l130_ng1".into();
        assert!(prepare(&s, &[], &table()).is_err());
    }
}
