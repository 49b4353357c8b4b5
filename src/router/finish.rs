use crate::geom::Rect;

use super::blockage::NetId;
use super::board::{layer_number, preferred, Axis, Board, Spot, LAYERS};
use super::outline;
use super::rules::{self, gap_squared, joins, shape_layer, Footprint};
use super::Layer;

// LANDINGS

// Lay landings along x unless the net's wire runs through along y, or x is refused or
// crowds kept nodes more: along y a landing comes within the space of anything on its
// y-neighbours, along x only of x-landings.
pub fn orient(board: &mut Board, net: NetId) -> Result<(), Vec<Spot>> {
    for layer in LAYERS {
        for j in 0..board.grid.nj {
            for i in 0..board.grid.ni {
                let index = board.index(layer, i, j);
                if board.owner(index) != Some(net) {
                    continue;
                }
                let vias = board.vias_at(layer, i, j);
                if vias.is_empty() {
                    continue;
                }

                let through = |axis: Axis| {
                    let (di, dj) = axis.step();
                    board.wire(layer, axis, i, j) == Some(net)
                        && board.wire(layer, axis, i - di, j - dj) == Some(net)
                };
                let order = if through(Axis::Y) && !through(Axis::X) {
                    [Axis::Y, Axis::X]
                } else {
                    [Axis::X, Axis::Y]
                };

                let chosen = order
                    .into_iter()
                    .filter(|&axis| board.can_land(net, layer, axis, i, j, true))
                    .min_by_key(|&axis| board.crowding(layer, axis.landing(), i, j, net));
                match chosen {
                    Some(axis) => board.set_landing(index, Some(axis)),
                    None => {
                        let spots = vias.iter().map(|&via| Spot::Cut(board.cut_index(via, i, j)));
                        return Err(spots.collect());
                    }
                }
            }
        }
    }
    Ok(())
}

// MINIMUM AREA

// Connected metal of a net on one layer, fixed shapes included
#[derive(Clone, Debug)]
pub struct Piece {
    pub nodes: Vec<(i32, i32)>,
    pub rects: Vec<Rect>,
    pub area: i64,
}

// Routed shapes with the nodes under them
fn routed_rects(board: &Board, net: NetId, layer: Layer) -> Vec<(Rect, [(i32, i32); 2])> {
    let shape = shape_layer(layer);
    let mut found = Vec::new();
    for j in 0..board.grid.nj {
        for i in 0..board.grid.ni {
            for footprint in rules::METAL_FOOTPRINTS {
                if board.holder(shape, footprint, i, j) == Some(net) {
                    let rect = board.rect(net, shape, footprint, i, j);
                    found.push((rect, rules::covered_nodes(footprint, i, j)));
                }
            }
        }
    }
    found
}

pub fn pieces(board: &Board, net: NetId, layer: Layer, fixed: &[Rect]) -> Vec<Piece> {
    let routed = routed_rects(board, net, layer);
    if routed.is_empty() {
        return Vec::new();
    }
    let minimum = rules::metal(layer).area.value;

    // union of routed and fixed shapes that merge
    let rects: Vec<Rect> = routed.iter().map(|(r, _)| *r).chain(fixed.iter().copied()).collect();
    let mut groups = Groups::new(rects.len());
    for a in 0..rects.len() {
        for b in (a + 1)..rects.len() {
            if joins(&rects[a], &rects[b]) {
                groups.join(a, b);
            }
        }
    }

    let mut pieces = Vec::new();
    for head in 0..routed.len() {
        if groups.root(head) != head {
            continue;
        }
        let members: Vec<usize> = (0..rects.len()).filter(|&k| groups.root(k) == head).collect();
        let mut nodes: Vec<(i32, i32)> =
            members.iter().filter(|&&k| k < routed.len()).flat_map(|&k| routed[k].1).collect();
        nodes.sort();
        nodes.dedup();

        let piece_rects: Vec<Rect> = members.iter().map(|&k| rects[k]).collect();
        let large_fixed = members.iter().any(|&k| k >= routed.len() && rects[k].area() >= minimum);
        let area = if large_fixed { i64::MAX } else { union_area(&piece_rects) };
        pieces.push(Piece { nodes, rects: piece_rects, area });
    }
    pieces
}

// Stretch small pieces onto free neighbours
pub fn stretch(board: &mut Board, net: NetId, fixed: &[Vec<Rect>]) -> Result<(), Vec<Spot>> {
    for layer in LAYERS {
        let minimum = rules::metal(layer).area.value;
        let own_fixed = &fixed[layer_number(layer)];
        loop {
            let small =
                pieces(board, net, layer, own_fixed).into_iter().find(|piece| piece.area < minimum);
            let Some(piece) = small else {
                break;
            };

            match best_extension(board, net, layer, &piece) {
                Some((axis, anchor, far)) => {
                    let index = board.index(layer, far.0, far.1);
                    board.claim(index, Some(net));
                    board.set_wire(layer, axis, anchor.0, anchor.1, Some(net));
                }
                None => {
                    let mut spots = Vec::new();
                    for &(i, j) in &piece.nodes {
                        for via in board.vias_at(layer, i, j) {
                            spots.push(Spot::Cut(board.cut_index(via, i, j)));
                        }
                    }
                    return Err(spots);
                }
            }
        }
    }
    Ok(())
}

// Stretch across the preferred direction only when nothing fits along it, since a stub
// across it takes a whole track from the nets routed later.
fn best_extension(
    board: &mut Board,
    net: NetId,
    layer: Layer,
    piece: &Piece,
) -> Option<(Axis, (i32, i32), (i32, i32))> {
    let shape = shape_layer(layer);
    let along = preferred(layer);
    let mut best: Option<((bool, i64), Axis, (i32, i32), (i32, i32))> = None;

    for &(i, j) in &piece.nodes {
        for (axis, sense) in [(along, 1), (along, -1), (along.across(), 1), (along.across(), -1)] {
            let (di, dj) = axis.step();
            let far = (i + sense * di, j + sense * dj);
            let anchor = if sense > 0 { (i, j) } else { far };
            if !board.in_grid(far.0, far.1) {
                continue;
            }
            let index = board.index(layer, far.0, far.1);
            if board.owner(index).is_some()
                || !board.can_enter(net, layer, far.0, far.1)
                || board.wire(layer, axis, anchor.0, anchor.1).is_some()
                || !board.can_wire(net, layer, axis, anchor.0, anchor.1)
            {
                continue;
            }

            board.claim(index, Some(net));
            board.set_wire(layer, axis, anchor.0, anchor.1, Some(net));
            let clean = !board.clash(shape, Footprint::Node, far.0, far.1, net, true)
                && !board.clash(shape, axis.wire(), anchor.0, anchor.1, net, true);
            board.claim(index, None);
            board.set_wire(layer, axis, anchor.0, anchor.1, None);
            if !clean {
                continue;
            }

            let wire = board.rect(net, shape, axis.wire(), anchor.0, anchor.1);
            let mut grown = piece.rects.clone();
            grown.push(wire);
            let gain = union_area(&grown) - piece.area;
            let rank = (axis == along, gain);
            if gain > 0 && best.map_or(true, |(top, ..)| rank > top) {
                best = Some((rank, axis, anchor, far));
            }
        }
    }
    best.map(|(_, axis, anchor, far)| (axis, anchor, far))
}

// POWER OUTLINE
// A power net's wide shapes can meet each other at nodes that no wire joins, so its own
// metal is checked as drawn, with its fixed shapes nearby, rather than footprint by footprint.
// Faults the fixed shapes have without the routed ones are left out.

pub fn power_outline(board: &Board, net: NetId, fixed: &[Vec<Rect>]) -> Result<(), Vec<Spot>> {
    let mut spots = Vec::new();
    let mut faulty = false;
    for layer in LAYERS {
        let faults = outline_faults(board, net, layer, &fixed[layer_number(layer)]);
        let routed = routed_rects(board, net, layer);
        for fault in faults {
            faulty = true;
            let region = fault.bounds().grow(1);
            for (rect, nodes) in &routed {
                if gap_squared(rect, &region) > 0 {
                    continue;
                }
                for &(i, j) in nodes {
                    let vias = board.vias_at(layer, i, j);
                    if vias.is_empty() {
                        spots.push(Spot::Node(board.index(layer, i, j)));
                    }
                    for via in vias {
                        spots.push(Spot::Cut(board.cut_index(via, i, j)));
                    }
                }
            }
        }
    }
    spots.sort();
    spots.dedup();
    if faulty {
        Err(spots)
    } else {
        Ok(())
    }
}

pub fn outline_faults(
    board: &Board,
    net: NetId,
    layer: Layer,
    fixed: &[Rect],
) -> Vec<outline::Violation> {
    let routed: Vec<Rect> =
        routed_rects(board, net, layer).into_iter().map(|(rect, _)| rect).collect();
    if routed.is_empty() {
        return Vec::new();
    }
    let shape = shape_layer(layer);
    let width = rules::metal(layer).width.value;
    let space = board.class(net).space(shape);
    let nearby: Vec<Rect> = fixed
        .iter()
        .filter(|f| routed.iter().any(|r| gap_squared(r, f) < 4 * space * space))
        .copied()
        .collect();

    let before = outline::violations(&nearby, width, space);
    let all: Vec<Rect> = routed.iter().chain(&nearby).copied().collect();
    outline::violations(&all, width, space).into_iter().filter(|v| !before.contains(v)).collect()
}

// MERGING

// Sets of shapes joined so far, each named by its lowest member
pub struct Groups {
    parent: Vec<usize>,
}

impl Groups {
    pub fn new(count: usize) -> Groups {
        Groups { parent: (0..count).collect() }
    }

    pub fn root(&mut self, mut k: usize) -> usize {
        while self.parent[k] != k {
            self.parent[k] = self.parent[self.parent[k]];
            k = self.parent[k];
        }
        k
    }

    pub fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.root(a), self.root(b));
        self.parent[a.max(b)] = a.min(b);
    }
}

// AREA

// whether the rectangles cover the target whole
pub fn covered(target: &Rect, rects: &[Rect]) -> bool {
    let clipped: Vec<Rect> = rects
        .iter()
        .filter(|r| r.x0 < target.x1 && target.x0 < r.x1 && r.y0 < target.y1 && target.y0 < r.y1)
        .map(|r| Rect::new(r.x0.max(target.x0), r.y0.max(target.y0), r.x1.min(target.x1), r.y1.min(target.y1)))
        .collect();
    union_area(&clipped) == target.area()
}

pub fn union_area(rects: &[Rect]) -> i64 {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    xs.sort_unstable();
    xs.dedup();

    let mut area = 0;
    let mut spans: Vec<(i64, i64)> = Vec::new();
    for slab in xs.windows(2) {
        let (left, right) = (slab[0], slab[1]);
        spans.clear();
        spans.extend(
            rects
                .iter()
                .filter(|r| r.x0 <= left && r.x1 >= right && r.y1 > r.y0)
                .map(|r| (r.y0, r.y1)),
        );
        spans.sort_unstable();

        let mut covered = 0;
        let mut reach = i64::MIN;
        for &(y0, y1) in spans.iter() {
            let start = y0.max(reach);
            if y1 > start {
                covered += y1 - start;
            }
            reach = reach.max(y1);
        }
        area += covered * (right - left);
    }
    area
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn union_area_counts_overlap_once() {
        let a = Rect::new(0, 0, 100, 100);
        let b = Rect::new(50, 50, 150, 150);
        assert_eq!(union_area(&[a, b]), 17_500);
        assert_eq!(union_area(&[a, a]), 10_000);
        assert_eq!(union_area(&[a, Rect::new(200, 0, 300, 10)]), 11_000);
        assert_eq!(union_area(&[]), 0);
    }

    #[test]
    fn stacked_landing_alone_is_below_metal2_area_and_one_pitch_of_wire_is_not_enough() {
        // the hazard the stretch exists for: 290 x 200 plus a wire to a y-neighbour
        let landing = Rect::centred(0, 0, 290, 200);
        let wire = Rect::new(-100, -100, 100, 520);
        assert_eq!(union_area(&[landing]), 58_000);
        assert_eq!(union_area(&[landing, wire]), 142_000);
        assert!(union_area(&[landing, wire]) < rules::METAL2.area.value);

        // a one-node jog with both landings along the jog falls just short as well
        let jog = [Rect::centred(0, 0, 200, 290), wire, Rect::centred(0, 420, 200, 290)];
        assert_eq!(union_area(&jog), 142_000);
    }
}
