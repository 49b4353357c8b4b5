use crate::geom::Rect;

use super::blockage::{Access, Blockage, FixedShape, NetId};
use super::rules::{self, covered_nodes, shape_layer, Class, ConflictTable, Contact, Footprint};
use super::{Grid, Layer, ShapeLayer};

pub const LAYERS: [Layer; 3] = [Layer::M1, Layer::M2, Layer::M3];

// Via v joins LAYERS[v] and LAYERS[v + 1]
pub const VIA_LAYERS: [ShapeLayer; 2] = [ShapeLayer::Via1, ShapeLayer::Via2];

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Axis {
    X,
    Y,
}

impl Axis {
    pub fn across(self) -> Axis {
        match self {
            Axis::X => Axis::Y,
            Axis::Y => Axis::X,
        }
    }

    pub fn step(self) -> (i32, i32) {
        match self {
            Axis::X => (1, 0),
            Axis::Y => (0, 1),
        }
    }

    pub fn wire(self) -> Footprint {
        match self {
            Axis::X => Footprint::WireX,
            Axis::Y => Footprint::WireY,
        }
    }

    pub fn landing(self) -> Footprint {
        match self {
            Axis::X => Footprint::LandingX,
            Axis::Y => Footprint::LandingY,
        }
    }
}

pub fn layer_number(layer: Layer) -> usize {
    match layer {
        Layer::M1 => 0,
        Layer::M2 => 1,
        Layer::M3 => 2,
    }
}

pub fn preferred(layer: Layer) -> Axis {
    match layer {
        Layer::M1 => Axis::X,
        Layer::M2 => Axis::Y,
        Layer::M3 => Axis::X,
    }
}

// Place to avoid on the next attempt
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Spot {
    Node(usize),
    Cut(usize),
}

// BOARD
// A node is owned once a routed shape covers it; wires and cuts sit at their lower-left node.

pub struct Board {
    pub grid: Grid,
    pub table: ConflictTable,
    pub blockage: Blockage,
    owner: Vec<Option<NetId>>,
    landing: Vec<Option<Axis>>,
    wire_x: Vec<Option<NetId>>,
    wire_y: Vec<Option<NetId>>,
    cut: Vec<Option<NetId>>,
    // nodes just above or below a terminal, kept for its net until that net is routed
    access: Vec<Option<NetId>>,
    // plain first, then each power class in use
    classes: Vec<Class>,
    class_of: Vec<usize>,
}

// Access node of the terminals of more than one net
const SHARED: NetId = NetId::MAX;

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, PartialOrd, Ord)]
pub struct Crowding {
    pub stranded: usize,
    pub ruled_out: usize,
}

impl Board {
    // Nets past the end of the class list are plain
    pub fn new(grid: Grid, window: &Rect, fixed: &[FixedShape], net_classes: &[Class]) -> Board {
        let nodes = LAYERS.len() * (grid.ni * grid.nj) as usize;
        let cuts = VIA_LAYERS.len() * (grid.ni * grid.nj) as usize;
        let mut classes = vec![Class::Plain];
        for &class in net_classes {
            if !classes.contains(&class) {
                classes.push(class);
            }
        }
        let class_of = net_classes
            .iter()
            .map(|class| classes.iter().position(|known| known == class).unwrap_or(0))
            .collect();
        Board {
            grid,
            table: ConflictTable::derive(&grid, &classes),
            blockage: Blockage::build(&grid, window, fixed, &classes),
            owner: vec![None; nodes],
            landing: vec![None; nodes],
            wire_x: vec![None; nodes],
            wire_y: vec![None; nodes],
            cut: vec![None; cuts],
            access: vec![None; nodes],
            classes,
            class_of,
        }
    }

    // CLASSES

    pub fn class_number(&self, net: NetId) -> usize {
        self.class_of.get(net as usize).copied().unwrap_or(0)
    }

    pub fn class(&self, net: NetId) -> Class {
        self.classes[self.class_number(net)]
    }

    pub fn is_power(&self, net: NetId) -> bool {
        self.class(net) != Class::Plain
    }

    pub fn rect(
        &self,
        net: NetId,
        layer: ShapeLayer,
        footprint: Footprint,
        i: i32,
        j: i32,
    ) -> Rect {
        self.class(net).rect(&self.grid, layer, footprint, i, j)
    }

    // PLACES

    pub fn plane(&self) -> usize {
        (self.grid.ni * self.grid.nj) as usize
    }

    pub fn node_count(&self) -> usize {
        self.owner.len()
    }

    pub fn in_grid(&self, i: i32, j: i32) -> bool {
        i >= 0 && j >= 0 && i < self.grid.ni && j < self.grid.nj
    }

    pub fn index(&self, layer: Layer, i: i32, j: i32) -> usize {
        layer_number(layer) * self.plane() + (j * self.grid.ni + i) as usize
    }

    pub fn place(&self, index: usize) -> (Layer, i32, i32) {
        let plane = self.plane();
        let flat = (index % plane) as i32;
        (LAYERS[index / plane], flat % self.grid.ni, flat / self.grid.ni)
    }

    pub fn cut_index(&self, via: usize, i: i32, j: i32) -> usize {
        via * self.plane() + (j * self.grid.ni + i) as usize
    }

    pub fn position(&self, index: usize) -> (i64, i64) {
        let (_, i, j) = self.place(index);
        (self.grid.x(i), self.grid.y(j))
    }

    pub fn pitch(&self, axis: Axis) -> i64 {
        match axis {
            Axis::X => self.grid.px,
            Axis::Y => self.grid.py,
        }
    }

    // CONTENTS

    pub fn owner(&self, index: usize) -> Option<NetId> {
        self.owner[index]
    }

    pub fn landing(&self, index: usize) -> Option<Axis> {
        self.landing[index]
    }

    pub fn wire(&self, layer: Layer, axis: Axis, i: i32, j: i32) -> Option<NetId> {
        if !self.in_grid(i, j) {
            return None;
        }
        let index = self.index(layer, i, j);
        match axis {
            Axis::X => self.wire_x[index],
            Axis::Y => self.wire_y[index],
        }
    }

    pub fn cut(&self, via: usize, i: i32, j: i32) -> Option<NetId> {
        if !self.in_grid(i, j) {
            return None;
        }
        self.cut[self.cut_index(via, i, j)]
    }

    // Vias below, then above
    pub fn vias_at(&self, layer: Layer, i: i32, j: i32) -> Vec<usize> {
        let number = layer_number(layer);
        let mut vias = Vec::new();
        if number > 0 && self.cut(number - 1, i, j).is_some() {
            vias.push(number - 1);
        }
        if number < VIA_LAYERS.len() && self.cut(number, i, j).is_some() {
            vias.push(number);
        }
        vias
    }

    pub fn claim(&mut self, index: usize, net: Option<NetId>) {
        self.owner[index] = net;
    }

    pub fn set_landing(&mut self, index: usize, axis: Option<Axis>) {
        self.landing[index] = axis;
    }

    pub fn set_wire(&mut self, layer: Layer, axis: Axis, i: i32, j: i32, net: Option<NetId>) {
        let index = self.index(layer, i, j);
        match axis {
            Axis::X => self.wire_x[index] = net,
            Axis::Y => self.wire_y[index] = net,
        }
    }

    pub fn set_cut(&mut self, via: usize, i: i32, j: i32, net: Option<NetId>) {
        let index = self.cut_index(via, i, j);
        self.cut[index] = net;
    }

    // ACCESS NODES

    pub fn reserve(&mut self, index: usize, net: NetId) {
        self.access[index] = match self.access[index] {
            None => Some(net),
            Some(other) if other == net => Some(net),
            Some(_) => Some(SHARED),
        };
    }

    pub fn release(&mut self, net: NetId) {
        for holder in self.access.iter_mut() {
            if *holder == Some(net) {
                *holder = None;
            }
        }
    }

    // Kept for another net still to be routed
    pub fn kept_from(&self, index: usize, net: NetId) -> bool {
        self.access[index].is_some_and(|holder| holder != net)
    }

    // Landings a footprint rules out on nodes kept for other nets
    pub fn crowding(
        &self,
        layer: Layer,
        footprint: Footprint,
        i: i32,
        j: i32,
        net: NetId,
    ) -> Crowding {
        let shape = shape_layer(layer);
        let own = self.class_number(net);
        let mut kept: Vec<(usize, i32, i32)> = Vec::new();
        for other in 0..self.classes.len() {
            kept.extend(
                self.table
                    .entries(own, other, shape, footprint)
                    .iter()
                    .filter(|c| matches!(c.other, Footprint::LandingX | Footprint::LandingY))
                    .map(|c| (other, c.di, c.dj))
                    .filter(|&(other, di, dj)| {
                        let (other_i, other_j) = (i + di, j + dj);
                        if (di, dj) == (0, 0) || !self.in_grid(other_i, other_j) {
                            return false;
                        }
                        let index = self.index(layer, other_i, other_j);
                        let holder = self.access[index].unwrap_or(SHARED);
                        self.kept_from(index, net) && self.class_number(holder) == other
                    }),
            );
        }
        kept.sort_unstable();
        kept.dedup();

        let mut crowding = Crowding::default();
        for (other, di, dj) in kept {
            let (other_i, other_j) = (i + di, j + dj);
            let holder = self.access[self.index(layer, other_i, other_j)].unwrap_or(SHARED);
            let open: Vec<Axis> = [Axis::X, Axis::Y]
                .into_iter()
                .filter(|&axis| {
                    let fixed =
                        self.blockage.access(other, shape, axis.landing(), other_i, other_j);
                    let allowed = if holder == SHARED {
                        fixed != Access::Closed
                    } else {
                        fixed.allows(holder)
                    };
                    allowed && !self.clash(shape, axis.landing(), other_i, other_j, holder, false)
                })
                .collect();
            let lost = open
                .iter()
                .filter(|axis| {
                    self.table
                        .contact(own, other, shape, footprint, axis.landing(), di, dj)
                        .is_some()
                })
                .count();
            crowding.ruled_out += lost;
            if lost > 0 && lost == open.len() {
                crowding.stranded += 1;
            }
        }
        crowding
    }

    pub fn holder(&self, layer: ShapeLayer, footprint: Footprint, i: i32, j: i32) -> Option<NetId> {
        if !self.in_grid(i, j) {
            return None;
        }
        let Some(metal) = rules::metal_of(layer) else {
            let via = if layer == ShapeLayer::Via1 { 0 } else { 1 };
            return self.cut(via, i, j);
        };
        let index = self.index(metal, i, j);
        match footprint {
            Footprint::Node => self.owner[index],
            Footprint::LandingX => {
                self.owner[index].filter(|_| self.landing[index] == Some(Axis::X))
            }
            Footprint::LandingY => {
                self.owner[index].filter(|_| self.landing[index] == Some(Axis::Y))
            }
            Footprint::WireX => self.wire_x[index],
            Footprint::WireY => self.wire_y[index],
            Footprint::Cut => None,
        }
    }

    // CLASHES

    // Strict also counts the net's own footprints that come near without a wire between,
    // since those leave a notch, and a net's own cuts of two vias that touch. Power nets
    // leave their own metal to the outline check in finish.
    pub fn clash(
        &self,
        layer: ShapeLayer,
        footprint: Footprint,
        i: i32,
        j: i32,
        net: NetId,
        strict: bool,
    ) -> bool {
        let own = self.class_number(net);
        let is_metal = rules::metal_of(layer).is_some();
        for other in 0..self.classes.len() {
            for conflict in self.table.entries(own, other, layer, footprint) {
                let (other_i, other_j) = (i + conflict.di, j + conflict.dj);
                let Some(holder) = self.holder(layer, conflict.other, other_i, other_j) else {
                    continue;
                };
                if self.class_number(holder) != other {
                    continue;
                }
                if holder != net {
                    return true;
                }
                if !strict {
                    continue;
                }
                if !is_metal {
                    if conflict.contact == Contact::Near || (conflict.di, conflict.dj) != (0, 0) {
                        return true;
                    }
                    continue;
                }
                if own == 0
                    && conflict.contact == Contact::Near
                    && !self.bridged(
                        layer,
                        footprint,
                        (i, j),
                        conflict.other,
                        (other_i, other_j),
                        net,
                    )
                {
                    return true;
                }
            }
        }
        false
    }

    // Two footprints of one net are bridged when they sit on neighbouring nodes joined by
    // the net's wire. Landings are as wide as wires, so the wire fills the gap flush.
    fn bridged(
        &self,
        layer: ShapeLayer,
        own: Footprint,
        here: (i32, i32),
        other: Footprint,
        there: (i32, i32),
        net: NetId,
    ) -> bool {
        let Some(metal) = rules::metal_of(layer) else {
            return false;
        };
        for a in covered_nodes(own, here.0, here.1) {
            for b in covered_nodes(other, there.0, there.1) {
                if a == b {
                    return true;
                }
                let axis = match (b.0 - a.0, b.1 - a.1) {
                    (1, 0) | (-1, 0) => Axis::X,
                    (0, 1) | (0, -1) => Axis::Y,
                    _ => continue,
                };
                let anchor = (a.0.min(b.0), a.1.min(b.1));
                if self.wire(metal, axis, anchor.0, anchor.1) == Some(net) {
                    return true;
                }
            }
        }
        false
    }

    // MOVES

    pub fn can_enter(&self, net: NetId, layer: Layer, i: i32, j: i32) -> bool {
        let shape = shape_layer(layer);
        self.in_grid(i, j)
            && self
                .blockage
                .access(self.class_number(net), shape, Footprint::Node, i, j)
                .allows(net)
            && !self.clash(shape, Footprint::Node, i, j, net, false)
    }

    pub fn can_wire(&self, net: NetId, layer: Layer, axis: Axis, i: i32, j: i32) -> bool {
        let shape = shape_layer(layer);
        self.blockage.access(self.class_number(net), shape, axis.wire(), i, j).allows(net)
            && !self.clash(shape, axis.wire(), i, j, net, false)
    }

    pub fn can_land(
        &self,
        net: NetId,
        layer: Layer,
        axis: Axis,
        i: i32,
        j: i32,
        strict: bool,
    ) -> bool {
        let shape = shape_layer(layer);
        self.blockage.access(self.class_number(net), shape, axis.landing(), i, j).allows(net)
            && !self.clash(shape, axis.landing(), i, j, net, strict)
    }

    // Clear cut, a landing on each metal
    pub fn can_cut(&self, net: NetId, via: usize, i: i32, j: i32) -> bool {
        let shape = VIA_LAYERS[via];
        if !self.in_grid(i, j)
            || !self
                .blockage
                .access(self.class_number(net), shape, Footprint::Cut, i, j)
                .allows(net)
            || self.clash(shape, Footprint::Cut, i, j, net, false)
        {
            return false;
        }
        [LAYERS[via], LAYERS[via + 1]].into_iter().all(|layer| {
            self.can_enter(net, layer, i, j)
                && (self.can_land(net, layer, Axis::X, i, j, false)
                    || self.can_land(net, layer, Axis::Y, i, j, false))
        })
    }

    // DRAWING

    pub fn commit_path(&mut self, net: NetId, path: &[usize]) {
        for step in path.windows(2) {
            let (from, to) = (step[0], step[1]);
            self.owner[from] = Some(net);
            self.owner[to] = Some(net);

            let (layer_a, from_i, from_j) = self.place(from);
            let (layer_b, to_i, to_j) = self.place(to);
            if layer_a == layer_b {
                let axis = if from_j == to_j { Axis::X } else { Axis::Y };
                self.set_wire(layer_a, axis, from_i.min(to_i), from_j.min(to_j), Some(net));
            } else {
                let via = layer_number(layer_a).min(layer_number(layer_b));
                self.set_cut(via, from_i, from_j, Some(net));
            }
        }
    }

    pub fn rip_up(&mut self, net: NetId) {
        for index in 0..self.owner.len() {
            if self.owner[index] == Some(net) {
                self.owner[index] = None;
                self.landing[index] = None;
            }
            if self.wire_x[index] == Some(net) {
                self.wire_x[index] = None;
            }
            if self.wire_y[index] == Some(net) {
                self.wire_y[index] = None;
            }
        }
        for holder in self.cut.iter_mut() {
            if *holder == Some(net) {
                *holder = None;
            }
        }
    }

    // Net footprints in a node range
    pub fn footprints_of(
        &self,
        net: NetId,
        range: (i32, i32, i32, i32),
    ) -> Vec<(ShapeLayer, Footprint, i32, i32)> {
        let (i0, j0, i1, j1) = range;
        let mut found = Vec::new();
        for layer in rules::SHAPE_LAYERS {
            for j in j0.max(0)..=j1.min(self.grid.nj - 1) {
                for i in i0.max(0)..=i1.min(self.grid.ni - 1) {
                    for &footprint in rules::footprints(layer) {
                        if self.holder(layer, footprint, i, j) == Some(net) {
                            found.push((layer, footprint, i, j));
                        }
                    }
                }
            }
        }
        found
    }

    pub fn whole(&self) -> (i32, i32, i32, i32) {
        (0, 0, self.grid.ni - 1, self.grid.nj - 1)
    }

    // Where a net breaks the table
    pub fn clashes_of(&self, net: NetId, range: (i32, i32, i32, i32)) -> Vec<Spot> {
        let mut spots = Vec::new();
        for (layer, footprint, i, j) in self.footprints_of(net, range) {
            if !self.clash(layer, footprint, i, j, net, true) {
                continue;
            }
            match rules::metal_of(layer) {
                Some(metal) => {
                    let vias = self.vias_at(metal, i, j);
                    if vias.is_empty() {
                        spots.push(Spot::Node(self.index(metal, i, j)));
                    }
                    for via in vias {
                        spots.push(Spot::Cut(self.cut_index(via, i, j)));
                    }
                }
                None => {
                    let via = if layer == ShapeLayer::Via1 { 0 } else { 1 };
                    spots.push(Spot::Cut(self.cut_index(via, i, j)));
                }
            }
        }
        spots.sort();
        spots.dedup();
        spots
    }

    // Centre-line length, stubs and meanders included
    pub fn length(&self, net: NetId) -> i64 {
        let along_x = self.wire_x.iter().filter(|&&w| w == Some(net)).count() as i64;
        let along_y = self.wire_y.iter().filter(|&&w| w == Some(net)).count() as i64;
        along_x * self.grid.px + along_y * self.grid.py
    }

    // OUTPUT

    // Wire runs, landings, cuts
    pub fn shapes_of(&self, net: NetId) -> Vec<(ShapeLayer, Rect)> {
        let mut shapes = Vec::new();
        let (ni, nj) = (self.grid.ni, self.grid.nj);
        for layer in LAYERS {
            let shape = shape_layer(layer);
            let class = self.class(net);
            let half = class.wire(layer) / 2;

            for j in 0..nj {
                let mut i = 0;
                while i < ni {
                    if self.wire(layer, Axis::X, i, j) != Some(net) {
                        i += 1;
                        continue;
                    }
                    let start = i;
                    while self.wire(layer, Axis::X, i, j) == Some(net) {
                        i += 1;
                    }
                    let (x0, x1, y) = (self.grid.x(start), self.grid.x(i), self.grid.y(j));
                    shapes.push((shape, Rect::new(x0 - half, y - half, x1 + half, y + half)));
                }
            }

            for i in 0..ni {
                let mut j = 0;
                while j < nj {
                    if self.wire(layer, Axis::Y, i, j) != Some(net) {
                        j += 1;
                        continue;
                    }
                    let start = j;
                    while self.wire(layer, Axis::Y, i, j) == Some(net) {
                        j += 1;
                    }
                    let (y0, y1, x) = (self.grid.y(start), self.grid.y(j), self.grid.x(i));
                    shapes.push((shape, Rect::new(x - half, y0 - half, x + half, y1 + half)));
                }
            }

            for j in 0..nj {
                for i in 0..ni {
                    let index = self.index(layer, i, j);
                    if self.owner[index] != Some(net) {
                        continue;
                    }
                    if let Some(axis) = self.landing[index] {
                        shapes.push((shape, class.rect(&self.grid, shape, axis.landing(), i, j)));
                    }
                }
            }
        }

        let class = self.class(net);
        for (via, &shape) in VIA_LAYERS.iter().enumerate() {
            for j in 0..nj {
                for i in 0..ni {
                    if self.cut(via, i, j) == Some(net) {
                        let (x, y) = (self.grid.x(i), self.grid.y(j));
                        shapes.extend(class.cuts(shape, x, y).into_iter().map(|cut| (shape, cut)));
                    }
                }
            }
        }
        shapes
    }
}
