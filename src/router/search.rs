use std::cmp::Reverse;
use std::collections::BinaryHeap;

use crate::geom::Rect;

use super::blockage::NetId;
use super::board::{layer_number, preferred, Axis, Board, Crowding, Spot, LAYERS, VIA_LAYERS};
use super::finish;
use super::rules::Footprint;
use super::Layer;

// COSTS
// Per nm of wire; a via costs about three pitches

const PREFERRED: u64 = 1;
const WRONG_WAY: u64 = 3;
const METAL1_FACTOR: u64 = 2;
const VIA: u64 = 1500;

// Taking a node kept for another net's terminal, or leaving it no via landing, costs as
// much as a long detour: the terminal may have no other way out, a pad for one.
const ACCESS: u64 = 6000;
const RULED_OUT: u64 = 300;

// Attempts at one net
const ATTEMPTS: usize = 24;

pub struct Forbidden {
    nodes: Vec<bool>,
    cuts: Vec<bool>,
}

impl Forbidden {
    pub fn new(board: &Board) -> Forbidden {
        Forbidden {
            nodes: vec![false; board.node_count()],
            cuts: vec![false; VIA_LAYERS.len() * board.plane()],
        }
    }

    // True when any spot is new
    fn add(&mut self, spots: &[Spot]) -> bool {
        let mut fresh = false;
        for spot in spots {
            let flag = match *spot {
                Spot::Node(index) => &mut self.nodes[index],
                Spot::Cut(index) => &mut self.cuts[index],
            };
            fresh |= !*flag;
            *flag = true;
        }
        fresh
    }
}

fn penalty(crowding: Crowding) -> u64 {
    crowding.stranded as u64 * ACCESS + crowding.ruled_out as u64 * RULED_OUT
}

fn step_cost(layer: Layer, axis: Axis, pitch: i64) -> u64 {
    let direction = if axis == preferred(layer) { PREFERRED } else { WRONG_WAY };
    let metal = if layer == Layer::M1 { METAL1_FACTOR } else { 1 };
    pitch as u64 * direction * metal
}

// SEARCH

// Cheapest path from the tree to a goal, tree end first
pub fn connect(
    board: &Board,
    net: NetId,
    tree: &[usize],
    goals: &[Vec<usize>],
    forbidden: &Forbidden,
) -> Option<(Vec<usize>, usize)> {
    let count = board.node_count();
    let mut best = vec![u64::MAX; count];
    let mut from = vec![usize::MAX; count];
    let mut goal_of = vec![usize::MAX; count];

    let mut boxes: Vec<Rect> = Vec::new();
    for (k, goal) in goals.iter().enumerate() {
        let mut bounds: Option<Rect> = None;
        for &index in goal {
            goal_of[index] = k;
            let (x, y) = board.position(index);
            let point = Rect::new(x, y, x, y);
            bounds = Some(bounds.map_or(point, |b| b.union(&point)));
        }
        boxes.extend(bounds);
    }
    let estimate = |index: usize| -> u64 {
        let (x, y) = board.position(index);
        let distance = |b: &Rect| (b.x0 - x).max(x - b.x1).max(0) + (b.y0 - y).max(y - b.y1).max(0);
        boxes.iter().map(distance).min().unwrap_or(0) as u64 * PREFERRED
    };

    let mut heap = BinaryHeap::new();
    for &start in tree {
        if best[start] != 0 {
            best[start] = 0;
            heap.push(Reverse((estimate(start), 0u64, start)));
        }
    }

    while let Some(Reverse((_, cost, index))) = heap.pop() {
        if cost > best[index] {
            continue;
        }
        if goal_of[index] != usize::MAX {
            let mut path = vec![index];
            let mut at = index;
            while from[at] != usize::MAX {
                at = from[at];
                path.push(at);
            }
            path.reverse();
            return Some((path, goal_of[index]));
        }

        let (layer, i, j) = board.place(index);
        let mut reach = |next: usize, step: u64, heap: &mut BinaryHeap<_>| {
            let kept = if board.kept_from(next, net) { ACCESS } else { 0 };
            let total = cost + step + kept;
            if total < best[next] {
                best[next] = total;
                from[next] = index;
                heap.push(Reverse((total + estimate(next), total, next)));
            }
        };

        // along the layer
        for (di, dj) in [(1, 0), (-1, 0), (0, 1), (0, -1)] {
            let (to_i, to_j) = (i + di, j + dj);
            if !board.in_grid(to_i, to_j) {
                continue;
            }
            let next = board.index(layer, to_i, to_j);
            let axis = if dj == 0 { Axis::X } else { Axis::Y };
            if forbidden.nodes[next]
                || !board.can_enter(net, layer, to_i, to_j)
                || !board.can_wire(net, layer, axis, i.min(to_i), j.min(to_j))
            {
                continue;
            }
            let crowding = board.crowding(layer, Footprint::Node, to_i, to_j, net);
            reach(next, step_cost(layer, axis, board.pitch(axis)) + penalty(crowding), &mut heap);
        }

        // through a via
        let number = layer_number(layer);
        let below = number.checked_sub(1).map(|n| (n, LAYERS[n]));
        let above = LAYERS.get(number + 1).map(|&other| (number, other));
        for (via, other) in below.into_iter().chain(above) {
            let next = board.index(other, i, j);
            if forbidden.nodes[next]
                || forbidden.cuts[board.cut_index(via, i, j)]
                || !board.can_cut(net, via, i, j)
            {
                continue;
            }
            let crowding: u64 = [layer, other]
                .into_iter()
                .map(|metal| {
                    [Axis::X, Axis::Y]
                        .into_iter()
                        .filter(|&axis| board.can_land(net, metal, axis, i, j, false))
                        .map(|axis| penalty(board.crowding(metal, axis.landing(), i, j, net)))
                        .min()
                        .unwrap_or(0)
                })
                .sum();
            reach(next, VIA + crowding, &mut heap);
        }
    }
    None
}

// ONE NET

pub enum Failure {
    Unreachable,
    Broken(Vec<Spot>),
}

// A net that breaks the table while finishing is ripped up and routed again around the
// spots that broke it.
pub fn route_net(
    board: &mut Board,
    net: NetId,
    terminals: &[Vec<usize>],
    fixed: &[Vec<Rect>],
) -> bool {
    let mut forbidden = Forbidden::new(board);
    for _ in 0..ATTEMPTS {
        match attempt(board, net, terminals, fixed, &forbidden) {
            Ok(()) => return true,
            Err(Failure::Unreachable) => break,
            Err(Failure::Broken(spots)) => {
                board.rip_up(net);
                if !forbidden.add(&spots) {
                    break;
                }
            }
        }
    }
    board.rip_up(net);
    false
}

fn attempt(
    board: &mut Board,
    net: NetId,
    terminals: &[Vec<usize>],
    fixed: &[Vec<Rect>],
    forbidden: &Forbidden,
) -> Result<(), Failure> {
    let usable: Vec<Vec<usize>> = terminals
        .iter()
        .map(|nodes| {
            nodes
                .iter()
                .copied()
                .filter(|&index| {
                    let (layer, i, j) = board.place(index);
                    !forbidden.nodes[index] && board.can_enter(net, layer, i, j)
                })
                .collect()
        })
        .collect();
    if usable.iter().any(|nodes| nodes.is_empty()) {
        return Err(Failure::Unreachable);
    }

    let mut tree = usable[0].clone();
    let mut remaining: Vec<usize> = (1..usable.len()).collect();
    while !remaining.is_empty() {
        let goals: Vec<Vec<usize>> = remaining.iter().map(|&k| usable[k].clone()).collect();
        let (path, reached) =
            connect(board, net, &tree, &goals, forbidden).ok_or(Failure::Unreachable)?;
        board.commit_path(net, &path);
        tree.extend(path);
        tree.extend(&usable[remaining[reached]]);
        remaining.remove(reached);
    }

    finish::orient(board, net).map_err(Failure::Broken)?;
    finish::stretch(board, net, fixed).map_err(Failure::Broken)?;
    let spots = board.clashes_of(net, board.whole());
    if !spots.is_empty() {
        return Err(Failure::Broken(spots));
    }
    if board.is_power(net) {
        finish::power_outline(board, net, fixed).map_err(Failure::Broken)?;
    }
    Ok(())
}
