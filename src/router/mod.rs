use std::collections::BTreeMap;
use std::fmt;

use crate::geom::Rect;

pub mod rules;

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
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MatchGroup {
    pub name: String,
    pub nets: Vec<String>,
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
    BadInput(String),
}

impl fmt::Display for RouteError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            RouteError::Unroutable { net } => write!(f, "net {net} cannot be routed"),
            RouteError::Unmatched { group, spread } => {
                write!(f, "matched group {group} ends {spread} nm apart")
            }
            RouteError::BadInput(why) => write!(f, "bad routing input: {why}"),
        }
    }
}

impl std::error::Error for RouteError {}

pub fn route(_problem: &Problem) -> Result<Routed, RouteError> {
    Err(RouteError::BadInput("router not built".into()))
}
