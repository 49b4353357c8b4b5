use crate::geom::Rect;

use super::rules::{
    self, footprint_index, gap_squared, joins, layer_index, Class, Footprint, FOOTPRINT_KINDS,
};
use super::{Grid, ShapeLayer};

pub type NetId = u32;

// Nets that may draw a footprint
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Access {
    Open,
    Net(NetId),
    Closed,
}

impl Access {
    pub fn allows(self, net: NetId) -> bool {
        match self {
            Access::Open => true,
            Access::Net(owner) => owner == net,
            Access::Closed => false,
        }
    }
}

#[derive(Clone, Debug)]
pub struct FixedShape {
    pub layer: ShapeLayer,
    pub rect: Rect,
    pub net: Option<NetId>,
}

// SHAPE INDEX

const BUCKET: i64 = 2000;

struct ShapeIndex {
    x0: i64,
    y0: i64,
    columns: i64,
    rows: i64,
    buckets: Vec<Vec<u32>>,
}

impl ShapeIndex {
    fn new(bounds: Rect, shapes: &[&FixedShape]) -> ShapeIndex {
        let columns = bounds.width() / BUCKET + 1;
        let rows = bounds.height() / BUCKET + 1;
        let mut index = ShapeIndex {
            x0: bounds.x0,
            y0: bounds.y0,
            columns,
            rows,
            buckets: vec![Vec::new(); (columns * rows) as usize],
        };
        for (k, shape) in shapes.iter().enumerate() {
            for bucket in index.buckets_under(&shape.rect) {
                index.buckets[bucket].push(k as u32);
            }
        }
        index
    }

    fn buckets_under(&self, rect: &Rect) -> Vec<usize> {
        let column = |x: i64| ((x - self.x0) / BUCKET).clamp(0, self.columns - 1);
        let row = |y: i64| ((y - self.y0) / BUCKET).clamp(0, self.rows - 1);
        let mut list = Vec::new();
        for r in row(rect.y0)..=row(rect.y1) {
            for c in column(rect.x0)..=column(rect.x1) {
                list.push((r * self.columns + c) as usize);
            }
        }
        list
    }

    fn near(&self, rect: &Rect, reach: i64) -> Vec<u32> {
        let mut found = Vec::new();
        for bucket in self.buckets_under(&rect.grow(reach)) {
            found.extend_from_slice(&self.buckets[bucket]);
        }
        found.sort_unstable();
        found.dedup();
        found
    }
}

// BLOCKAGE TABLES
// One set of tables a net class, since a power net's footprints are larger

pub struct Blockage {
    ni: i32,
    nj: i32,
    tables: Vec<Vec<Access>>,
}

impl Blockage {
    pub fn build(grid: &Grid, window: &Rect, fixed: &[FixedShape], classes: &[Class]) -> Blockage {
        let plane = (grid.ni * grid.nj) as usize;
        let kinds = rules::SHAPE_LAYERS.len() * FOOTPRINT_KINDS;
        let mut tables = vec![Vec::new(); classes.len() * kinds];

        // shapes beyond the grid land in its border buckets
        let span = Rect::new(grid.x(0), grid.y(0), grid.x(grid.ni - 1), grid.y(grid.nj - 1));
        let bounds = span.grow(2 * BUCKET);
        for layer in rules::SHAPE_LAYERS {
            let shapes: Vec<&FixedShape> = fixed.iter().filter(|s| s.layer == layer).collect();
            let index = ShapeIndex::new(bounds, &shapes);

            for (number, &class) in classes.iter().enumerate() {
                let demand = class.space(layer);
                let reach = reach(layer).max(demand);
                for &footprint in rules::footprints(layer) {
                    let mut table = Vec::with_capacity(plane);
                    for j in 0..grid.nj {
                        for i in 0..grid.ni {
                            let beyond = (footprint == Footprint::WireX && i + 1 >= grid.ni)
                                || (footprint == Footprint::WireY && j + 1 >= grid.nj);
                            if beyond {
                                table.push(Access::Closed);
                                continue;
                            }
                            let rect = class.rect(grid, layer, footprint, i, j);
                            let nearby = index.near(&rect, reach);
                            let candidates = nearby.iter().map(|&k| shapes[k as usize]);
                            table.push(judge(layer, &rect, window, candidates, demand));
                        }
                    }
                    let slot = number * kinds
                        + layer_index(layer) * FOOTPRINT_KINDS
                        + footprint_index(footprint);
                    tables[slot] = table;
                }
            }
        }
        Blockage { ni: grid.ni, nj: grid.nj, tables }
    }

    pub fn access(
        &self,
        class: usize,
        layer: ShapeLayer,
        footprint: Footprint,
        i: i32,
        j: i32,
    ) -> Access {
        if i < 0 || j < 0 || i >= self.ni || j >= self.nj {
            return Access::Closed;
        }
        let slot = (class * rules::SHAPE_LAYERS.len() + layer_index(layer)) * FOOTPRINT_KINDS
            + footprint_index(footprint);
        let Some(table) = self.tables.get(slot) else {
            return Access::Closed;
        };
        table.get((j * self.ni + i) as usize).copied().unwrap_or(Access::Closed)
    }
}

fn reach(layer: ShapeLayer) -> i64 {
    match rules::metal_of(layer) {
        Some(metal) => rules::metal(metal).wide.space,
        None => rules::routed_space(layer),
    }
}

// One net to merge with, space to the rest whatever their net. A shape of that net near
// the footprint but apart from it is harmless only when the footprint adds no metal
// within the space of it: the rest of the footprint lies inside the shapes it merges with.
pub fn judge<'a>(
    layer: ShapeLayer,
    rect: &Rect,
    window: &Rect,
    shapes: impl Iterator<Item = &'a FixedShape>,
    demand: i64,
) -> Access {
    if !window.contains(rect) {
        return Access::Closed;
    }

    let is_cut = rules::metal_of(layer).is_none();
    let mut merged: Option<NetId> = None;
    let mut joined: Vec<Rect> = Vec::new();
    let mut near: Vec<(Option<NetId>, Rect, i64)> = Vec::new();
    for shape in shapes {
        if joins(rect, &shape.rect) {
            let Some(net) = shape.net else {
                return Access::Closed;
            };
            if is_cut && shape.rect != *rect {
                return Access::Closed;
            }
            if merged.is_some_and(|other| other != net) {
                return Access::Closed;
            }
            merged = Some(net);
            joined.push(shape.rect);
        } else {
            let space = rules::space_to(layer, &shape.rect).max(demand);
            if gap_squared(rect, &shape.rect) < space * space {
                if shape.net.is_none() || is_cut {
                    return Access::Closed;
                }
                near.push((shape.net, shape.rect, space));
            }
        }
    }

    let Some(net) = merged else {
        return if near.is_empty() { Access::Open } else { Access::Closed };
    };
    if near.iter().any(|&(owner, ..)| owner != Some(net)) {
        return Access::Closed;
    }
    if !near.is_empty() {
        let added = uncovered(rect, &joined);
        let apart = near.iter().all(|&(_, other, space)| {
            added.iter().all(|part| gap_squared(part, &other) >= space * space)
        });
        if !apart {
            return Access::Closed;
        }
    }
    Access::Net(net)
}

// Parts of a rectangle that no other rectangle covers
fn uncovered(rect: &Rect, others: &[Rect]) -> Vec<Rect> {
    let mut xs = vec![rect.x0, rect.x1];
    let mut ys = vec![rect.y0, rect.y1];
    for other in others {
        xs.extend([other.x0, other.x1].into_iter().filter(|&x| x > rect.x0 && x < rect.x1));
        ys.extend([other.y0, other.y1].into_iter().filter(|&y| y > rect.y0 && y < rect.y1));
    }
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();

    let mut parts = Vec::new();
    for row in ys.windows(2) {
        for column in xs.windows(2) {
            let cell = Rect::new(column[0], row[0], column[1], row[1]);
            if !others.iter().any(|other| other.contains(&cell)) {
                parts.push(cell);
            }
        }
    }
    parts
}

#[cfg(test)]
mod tests {
    use super::*;

    const A: NetId = 0;
    const B: NetId = 1;

    fn grid() -> Grid {
        Grid { x0: 0, y0: 0, px: 480, py: 420, ni: 8, nj: 8 }
    }

    fn window() -> Rect {
        Rect::new(-1000, -1000, 5000, 5000)
    }

    fn fixed(layer: ShapeLayer, rect: Rect, net: Option<NetId>) -> FixedShape {
        FixedShape { layer, rect, net }
    }

    fn node_access(shapes: &[FixedShape], footprint: Footprint, i: i32, j: i32) -> Access {
        let layer = shapes[0].layer;
        Blockage::build(&grid(), &window(), shapes, &[Class::Plain])
            .access(0, layer, footprint, i, j)
    }

    #[test]
    fn fixed_shape_at_the_space_leaves_a_node_open_and_one_nm_closer_closes_it() {
        // node (2, 2) on Metal2 spans x 860..1060
        let at = |x0| vec![fixed(ShapeLayer::Metal2, Rect::new(x0, 740, x0 + 200, 940), Some(B))];
        assert_eq!(node_access(&at(1270), Footprint::Node, 2, 2), Access::Open);
        assert_eq!(node_access(&at(1269), Footprint::Node, 2, 2), Access::Closed);
    }

    #[test]
    fn landing_reaches_further_than_the_node() {
        // an x-landing at (2, 2) spans x 815..1105
        let shapes = vec![fixed(ShapeLayer::Metal2, Rect::new(1270, 740, 1470, 940), None)];
        assert_eq!(node_access(&shapes, Footprint::Node, 2, 2), Access::Open);
        assert_eq!(node_access(&shapes, Footprint::LandingY, 2, 2), Access::Open);
        assert_eq!(node_access(&shapes, Footprint::LandingX, 2, 2), Access::Closed);

        let at = |x0| vec![fixed(ShapeLayer::Metal2, Rect::new(x0, 740, x0 + 200, 940), None)];
        assert_eq!(node_access(&at(1315), Footprint::LandingX, 2, 2), Access::Open);
        assert_eq!(node_access(&at(1314), Footprint::LandingX, 2, 2), Access::Closed);
    }

    #[test]
    fn wide_fixed_rail_needs_the_wide_space() {
        // Metal1 node (2, 2) spans y 735..945; the rail is 480 wide and 3 µm long
        let rail = |y0| vec![fixed(ShapeLayer::Metal1, Rect::new(0, y0, 3000, y0 + 480), Some(B))];
        assert_eq!(node_access(&rail(945 + 220), Footprint::Node, 2, 2), Access::Open);
        assert_eq!(node_access(&rail(945 + 219), Footprint::Node, 2, 2), Access::Closed);

        let narrow =
            |y0| vec![fixed(ShapeLayer::Metal1, Rect::new(0, y0, 3000, y0 + 300), Some(B))];
        assert_eq!(node_access(&narrow(945 + 180), Footprint::Node, 2, 2), Access::Open);
        assert_eq!(node_access(&narrow(945 + 179), Footprint::Node, 2, 2), Access::Closed);
    }

    #[test]
    fn overlap_admits_only_the_shapes_net() {
        let shapes = vec![fixed(ShapeLayer::Metal2, Rect::new(860, 0, 1060, 2000), Some(A))];
        let access = node_access(&shapes, Footprint::Node, 2, 2);
        assert_eq!(access, Access::Net(A));
        assert!(access.allows(A));
        assert!(!access.allows(B));

        let orphan = vec![fixed(ShapeLayer::Metal2, Rect::new(860, 0, 1060, 2000), None)];
        assert_eq!(node_access(&orphan, Footprint::Node, 2, 2), Access::Closed);

        let both = vec![
            fixed(ShapeLayer::Metal2, Rect::new(860, 0, 1060, 880), Some(A)),
            fixed(ShapeLayer::Metal2, Rect::new(860, 880, 1060, 2000), Some(B)),
        ];
        assert_eq!(node_access(&both, Footprint::Node, 2, 2), Access::Closed);
    }

    #[test]
    fn same_net_shape_near_but_apart_still_closes_the_node() {
        let shapes = vec![fixed(ShapeLayer::Metal2, Rect::new(1200, 740, 1400, 940), Some(A))];
        assert_eq!(node_access(&shapes, Footprint::Node, 2, 2), Access::Closed);
    }

    #[test]
    fn footprint_adding_no_metal_near_a_shape_of_its_net_stays_open() {
        // node (2, 2) on Metal2 spans x 860..1060 inside a pad of A; another shape of A
        // stands 150 to its right
        let pad = fixed(ShapeLayer::Metal2, Rect::new(810, 690, 1110, 990), Some(A));
        let beside = |net| fixed(ShapeLayer::Metal2, Rect::new(1210, 740, 1410, 940), Some(net));
        assert_eq!(node_access(&[pad.clone(), beside(A)], Footprint::Node, 2, 2), Access::Net(A));
        assert_eq!(node_access(&[pad.clone(), beside(B)], Footprint::Node, 2, 2), Access::Closed);

        // a wire to the left adds metal only far from it, one upwards within 158 of it
        assert_eq!(node_access(&[pad.clone(), beside(A)], Footprint::WireX, 1, 2), Access::Net(A));
        assert_eq!(node_access(&[pad, beside(A)], Footprint::WireY, 2, 2), Access::Closed);
    }

    #[test]
    fn fixed_via_keeps_router_vias_at_the_via_space() {
        // a Via1 cut at (2, 2) spans x 865..1055
        let at = |x0| vec![fixed(ShapeLayer::Via1, Rect::new(x0, 745, x0 + 190, 935), Some(B))];
        assert_eq!(node_access(&at(1275), Footprint::Cut, 2, 2), Access::Open);
        assert_eq!(node_access(&at(1274), Footprint::Cut, 2, 2), Access::Closed);

        let same = vec![fixed(ShapeLayer::Via1, Rect::new(865, 745, 1055, 935), Some(A))];
        assert_eq!(node_access(&same, Footprint::Cut, 2, 2), Access::Net(A));
        let shifted = vec![fixed(ShapeLayer::Via1, Rect::new(870, 745, 1060, 935), Some(A))];
        assert_eq!(node_access(&shifted, Footprint::Cut, 2, 2), Access::Closed);
    }

    #[test]
    fn window_edge_closes_footprints_that_leave_it() {
        // node (0, 0) on Metal3 spans -100..100
        let shapes = vec![fixed(ShapeLayer::Metal3, Rect::new(3000, 3000, 3200, 3200), None)];
        let build = |x0| {
            Blockage::build(&grid(), &Rect::new(x0, -1000, 5000, 5000), &shapes, &[Class::Plain])
        };
        assert_eq!(build(-100).access(0, ShapeLayer::Metal3, Footprint::Node, 0, 0), Access::Open);
        assert_eq!(build(-99).access(0, ShapeLayer::Metal3, Footprint::Node, 0, 0), Access::Closed);
        assert_eq!(
            build(-100).access(0, ShapeLayer::Metal3, Footprint::LandingX, 0, 0),
            Access::Closed
        );
    }

    #[test]
    fn wires_off_the_last_node_are_closed() {
        let shapes = vec![fixed(ShapeLayer::Metal2, Rect::new(9000, 9000, 9200, 9200), None)];
        let blockage = Blockage::build(&grid(), &window(), &shapes, &[Class::Plain]);
        assert_eq!(blockage.access(0, ShapeLayer::Metal2, Footprint::WireX, 6, 3), Access::Open);
        assert_eq!(blockage.access(0, ShapeLayer::Metal2, Footprint::WireX, 7, 3), Access::Closed);
        assert_eq!(blockage.access(0, ShapeLayer::Metal2, Footprint::WireY, 3, 7), Access::Closed);
        assert_eq!(blockage.access(0, ShapeLayer::Metal2, Footprint::Node, 8, 3), Access::Closed);
    }
}
