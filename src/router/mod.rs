use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

use crate::geom::Rect;

use blockage::{FixedShape, NetId};
use board::{Board, LAYERS};
use rules::Class;
pub use rules::Power;

mod blockage;
mod board;
mod bridge;
#[cfg(test)]
mod check;
mod finish;
mod matching;
mod outline;
pub mod rules;
mod search;
#[cfg(test)]
mod tests;

// ROUTING LAYERS

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    M1,
    M2,
    M3,
}

// Layers of the geometry that the router reads and writes
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum ShapeLayer {
    Metal1,
    Metal2,
    Metal3,
    Via1,
    Via2,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Node {
    pub layer: Layer,
    pub i: i32,
    pub j: i32,
}

// Node (i, j) lies at (x0 + i * px, y0 + j * py) for 0 <= i < ni and 0 <= j < nj
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Grid {
    pub x0: i64,
    pub y0: i64,
    pub px: i64,
    pub py: i64,
    pub ni: i32,
    pub nj: i32,
}

impl Grid {
    pub fn x(&self, i: i32) -> i64 {
        self.x0 + i as i64 * self.px
    }

    pub fn y(&self, j: i32) -> i64 {
        self.y0 + j as i64 * self.py
    }
}

// Geometry drawn before routing. A shape with a net may be joined by that net's wires.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Fixed {
    pub layer: ShapeLayer,
    pub rect: Rect,
    pub net: Option<String>,
}

// Each terminal lists nodes that are already joined by fixed geometry of the net
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct NetSpec {
    pub name: String,
    pub terminals: Vec<Vec<Node>>,
    pub power: Option<Power>, // drawn wide, with cut arrays
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MatchGroup {
    pub name: String,
    pub nets: Vec<String>,
    pub tolerance: i64,
}

// The net is meandered until its length lies within the tolerance of the target
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct TargetLength {
    pub net: String,
    pub target: i64,
    pub tolerance: i64,
}

#[derive(Clone, Debug)]
pub struct Problem {
    pub grid: Grid,
    // no routed shape may leave this rectangle
    pub window: Rect,
    pub fixed: Vec<Fixed>,
    // routed in this order
    pub nets: Vec<NetSpec>,
    pub groups: Vec<MatchGroup>,
    pub targets: Vec<TargetLength>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: ShapeLayer,
    pub rect: Rect,
    pub net: String,
}

#[derive(Clone, Debug, Default)]
pub struct Routed {
    pub shapes: Vec<Shape>,
    // centre-line length of each net's routed wires
    pub lengths: BTreeMap<String, i64>,
    // largest minus smallest length in each matched group
    pub spreads: BTreeMap<String, i64>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum RouteError {
    Unroutable { net: String },
    Unmatched { group: String, spread: i64 },
    OffTarget { net: String, length: i64, target: i64, tolerance: i64 },
    BadInput(String),
}

impl fmt::Display for RouteError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            RouteError::Unroutable { net } => write!(f, "net {net} cannot be routed"),
            RouteError::Unmatched { group, spread } => {
                write!(f, "matched group {group} ends {spread} nm apart")
            }
            RouteError::OffTarget { net, length, target, tolerance } => {
                write!(f, "net {net} ends {length} nm long, not within {tolerance} nm of its {target} nm target")
            }
            RouteError::BadInput(why) => write!(f, "bad routing input: {why}"),
        }
    }
}

impl std::error::Error for RouteError {}

// Terminals this small get the nodes above and below them kept until their net is routed;
// larger ones have ways out enough
const KEPT_TERMINAL: usize = 4;

pub fn route(problem: &Problem) -> Result<Routed, RouteError> {
    validate(problem)?;

    // NET NUMBERS
    let mut names: Vec<&str> = problem.nets.iter().map(|net| net.name.as_str()).collect();
    let only_fixed: BTreeSet<&str> = problem
        .fixed
        .iter()
        .filter_map(|shape| shape.net.as_deref())
        .filter(|name| !names.contains(name))
        .collect();
    names.extend(only_fixed);
    let ids: BTreeMap<&str, NetId> =
        names.iter().enumerate().map(|(k, &name)| (name, k as NetId)).collect();

    let mut fixed: Vec<FixedShape> = problem
        .fixed
        .iter()
        .map(|shape| FixedShape {
            layer: shape.layer,
            rect: shape.rect,
            net: shape.net.as_deref().map(|name| ids[name]),
        })
        .collect();

    // BRIDGES
    let bridges = bridge::bridges(&fixed, problem.nets.len()).map_err(RouteError::BadInput)?;
    fixed.extend(bridges.iter().cloned());

    let classes: Vec<Class> =
        problem.nets.iter().map(|net| net.power.map_or(Class::Plain, Class::Power)).collect();
    let mut board = Board::new(problem.grid, &problem.window, &fixed, &classes);
    let own_fixed: Vec<Vec<Vec<Rect>>> = (0..problem.nets.len())
        .map(|k| {
            LAYERS
                .iter()
                .map(|&layer| {
                    fixed
                        .iter()
                        .filter(|shape| {
                            shape.net == Some(k as NetId)
                                && shape.layer == rules::shape_layer(layer)
                        })
                        .map(|shape| shape.rect)
                        .collect()
                })
                .collect()
        })
        .collect();
    let terminals: Vec<Vec<Vec<Node>>> = problem
        .nets
        .iter()
        .enumerate()
        .map(|(k, net)| bridge::join_terminals(&problem.grid, k as NetId, &net.terminals, &fixed))
        .collect();

    // ACCESS NODES
    // A net whose fixed metal joins all its terminals needs no route and keeps no node
    for (k, net_terminals) in terminals.iter().enumerate() {
        if net_terminals.len() < 2 {
            continue;
        }
        let small = net_terminals.iter().filter(|nodes| nodes.len() <= KEPT_TERMINAL);
        for node in small.flatten() {
            let number = board::layer_number(node.layer);
            let below = number.checked_sub(1).map(|v| LAYERS[v]);
            let above = LAYERS.get(number + 1).copied();
            for layer in below.into_iter().chain(above) {
                if board.can_enter(k as NetId, layer, node.i, node.j) {
                    let index = board.index(layer, node.i, node.j);
                    board.reserve(index, k as NetId);
                }
            }
        }
    }

    // ROUTING
    for (k, net) in problem.nets.iter().enumerate() {
        let id = k as NetId;
        if terminals[k].len() < 2 {
            continue;
        }
        let indices: Vec<Vec<usize>> = terminals[k]
            .iter()
            .map(|nodes| nodes.iter().map(|node| board.index(node.layer, node.i, node.j)).collect())
            .collect();
        if !search::route_net(&mut board, id, &indices, &own_fixed[k]) {
            return Err(RouteError::Unroutable { net: net.name.clone() });
        }
        board.release(id);
    }

    // MATCHING
    let mut spreads = BTreeMap::new();
    for group in &problem.groups {
        let nets: Vec<NetId> = group.nets.iter().map(|name| ids[name.as_str()]).collect();
        match matching::match_group(&mut board, &nets, group.tolerance, &own_fixed) {
            Ok(spread) => spreads.insert(group.name.clone(), spread),
            Err(spread) => {
                return Err(RouteError::Unmatched { group: group.name.clone(), spread });
            }
        };
    }

    // TARGET LENGTHS
    for wanted in &problem.targets {
        let net = ids[wanted.net.as_str()];
        let reached =
            matching::reach_length(&mut board, net, wanted.target, wanted.tolerance, &own_fixed);
        if let Err(length) = reached {
            return Err(RouteError::OffTarget {
                net: wanted.net.clone(),
                length,
                target: wanted.target,
                tolerance: wanted.tolerance,
            });
        }
    }

    // OUTPUT
    let mut routed = Routed { spreads, ..Routed::default() };
    for (k, net) in problem.nets.iter().enumerate() {
        for (layer, rect) in board.shapes_of(k as NetId) {
            routed.shapes.push(Shape { layer, rect, net: net.name.clone() });
        }
        for bridge in bridges.iter().filter(|shape| shape.net == Some(k as NetId)) {
            routed.shapes.push(Shape {
                layer: bridge.layer,
                rect: bridge.rect,
                net: net.name.clone(),
            });
        }
        routed.lengths.insert(net.name.clone(), board.length(k as NetId));
    }
    Ok(routed)
}

// INPUT CHECKS

// Far above a slice's grid; keeps a garbled grid from taking all memory
const MAX_NODES: i64 = 4_000_000;

fn validate(problem: &Problem) -> Result<(), RouteError> {
    let bad = |why: String| Err(RouteError::BadInput(why));
    let grid = &problem.grid;
    if grid.px <= 0 || grid.py <= 0 || grid.ni <= 0 || grid.nj <= 0 {
        return bad(format!("grid {grid:?} has no nodes"));
    }
    if grid.ni as i64 * grid.nj as i64 > MAX_NODES {
        return bad(format!("grid {grid:?} has more than {MAX_NODES} nodes a layer"));
    }
    let window = &problem.window;
    if window.x0 >= window.x1 || window.y0 >= window.y1 {
        return bad(format!("window {window:?} is empty"));
    }
    for (k, shape) in problem.fixed.iter().enumerate() {
        let rect = &shape.rect;
        if rect.x0 >= rect.x1 || rect.y0 >= rect.y1 {
            return bad(format!(
                "fixed shape {k} on {:?} is empty or inverted: {rect:?}",
                shape.layer
            ));
        }
    }

    let mut routed_names = BTreeSet::new();
    let mut claimed: BTreeMap<Node, &str> = BTreeMap::new();
    for net in &problem.nets {
        let name = net.name.as_str();
        if name.is_empty() {
            return bad("a net has no name".into());
        }
        if !routed_names.insert(name) {
            return bad(format!("net {name} is listed twice"));
        }
        if net.terminals.is_empty() {
            return bad(format!("net {name} has no terminals"));
        }
        if let Some(power) = &net.power {
            rules::check_power(power).or_else(|why| bad(format!("power net {name}: {why}")))?;
            let step = rules::MANUFACTURING_GRID;
            if [grid.x0, grid.y0, grid.px, grid.py].iter().any(|v| v % step != 0) {
                return bad(format!(
                    "power net {name}: the grid {grid:?} puts tracks off the {step} nm grid"
                ));
            }
        }

        for (k, terminal) in net.terminals.iter().enumerate() {
            if terminal.is_empty() {
                return bad(format!("terminal {k} of net {name} has no nodes"));
            }
            for node in terminal {
                if node.i < 0 || node.j < 0 || node.i >= grid.ni || node.j >= grid.nj {
                    return bad(format!(
                        "terminal {k} of net {name}: node {node:?} lies outside the {} x {} grid",
                        grid.ni, grid.nj
                    ));
                }
                let (x, y) = (grid.x(node.i), grid.y(node.j));
                if !window.contains_point(x, y) {
                    return bad(format!(
                        "terminal {k} of net {name}: node {node:?} at ({x}, {y}) lies outside the window"
                    ));
                }
                let layer = rules::shape_layer(node.layer);
                let on_own_shape = problem.fixed.iter().any(|shape| {
                    shape.layer == layer
                        && shape.net.as_deref() == Some(name)
                        && shape.rect.contains_point(x, y)
                });
                if !on_own_shape {
                    return bad(format!(
                        "terminal {k} of net {name}: node {node:?} at ({x}, {y}) is off the net's fixed shapes"
                    ));
                }
                if let Some(other) = claimed.insert(*node, name) {
                    return bad(format!("node {node:?} is a terminal of both {other} and {name}"));
                }
            }
        }
    }

    for group in &problem.groups {
        if group.nets.is_empty() {
            return bad(format!("matched group {} has no nets", group.name));
        }
        if group.tolerance < 0 {
            return bad(format!("matched group {} has a negative tolerance", group.name));
        }
        let mut seen = BTreeSet::new();
        for name in &group.nets {
            if !routed_names.contains(name.as_str()) {
                return bad(format!(
                    "matched group {} names {name}, which is not routed",
                    group.name
                ));
            }
            if !seen.insert(name) {
                return bad(format!("matched group {} names {name} twice", group.name));
            }
        }
    }

    // A net in a matched group keeps its place in the group, so no target length may
    // lengthen it after matching.
    let mut targeted = BTreeSet::new();
    for wanted in &problem.targets {
        let name = wanted.net.as_str();
        if !routed_names.contains(name) {
            return bad(format!("a target length names {name}, which is not routed"));
        }
        if !targeted.insert(name) {
            return bad(format!("net {name} has two target lengths"));
        }
        if wanted.target <= 0 || wanted.tolerance < 0 || wanted.tolerance >= wanted.target {
            return bad(format!(
                "net {name} cannot be held to {} nm within {} nm",
                wanted.target, wanted.tolerance
            ));
        }
        if let Some(group) = problem.groups.iter().find(|g| g.nets.iter().any(|n| n == name)) {
            return bad(format!("net {name} has a target length and is in matched group {}", group.name));
        }
    }
    Ok(())
}
