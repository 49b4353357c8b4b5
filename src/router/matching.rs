use crate::geom::Rect;

use super::blockage::NetId;
use super::board::{layer_number, Axis, Board, LAYERS};
use super::finish;
use super::Layer;

// Deepest meander tried, in pitches
const DEPTH: i32 = 8;

// SPREAD

pub fn spread(lengths: &[i64]) -> i64 {
    let longest = lengths.iter().copied().max();
    let shortest = lengths.iter().copied().min();
    match (longest, shortest) {
        (Some(longest), Some(shortest)) => longest - shortest,
        _ => 0,
    }
}

pub fn within(lengths: &[i64], tolerance: i64) -> bool {
    spread(lengths) <= tolerance
}

// MEANDERS

// U-shaped detour replacing one wire
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Meander {
    pub layer: Layer,
    pub axis: Axis,
    pub start: (i32, i32),
    pub side: i32,
    pub depth: i32,
}

impl Meander {
    pub fn added(&self, board: &Board) -> i64 {
        2 * self.depth as i64 * board.pitch(self.axis.across())
    }

    fn ends(&self) -> [(i32, i32); 2] {
        let (di, dj) = self.axis.step();
        [self.start, (self.start.0 + di, self.start.1 + dj)]
    }

    // New nodes, leg by leg
    fn new_nodes(&self) -> Vec<(i32, i32)> {
        let (di, dj) = self.axis.across().step();
        let mut nodes = Vec::new();
        for end in self.ends() {
            for k in 1..=self.depth {
                nodes.push((end.0 + self.side * k * di, end.1 + self.side * k * dj));
            }
        }
        nodes
    }

    // New wires as (axis, anchor)
    fn new_wires(&self) -> Vec<(Axis, (i32, i32))> {
        let across = self.axis.across();
        let (di, dj) = across.step();
        let mut wires = Vec::new();
        for end in self.ends() {
            for k in 0..self.depth {
                let lower = k + if self.side > 0 { 0 } else { 1 };
                wires.push((
                    across,
                    (end.0 + self.side * lower * di, end.1 + self.side * lower * dj),
                ));
            }
        }
        let far = self.side * self.depth;
        wires.push((self.axis, (self.start.0 + far * di, self.start.1 + far * dj)));
        wires
    }
}

// Drawn only where the net keeps the table; fixed holds the net's fixed shapes a layer
pub fn try_meander(board: &mut Board, net: NetId, meander: &Meander, fixed: &[Vec<Rect>]) -> bool {
    let layer = meander.layer;
    let [a, b] = meander.ends();
    let nodes = meander.new_nodes();
    let wires = meander.new_wires();

    for &(i, j) in &nodes {
        if !board.in_grid(i, j)
            || board.owner(board.index(layer, i, j)).is_some()
            || !board.can_enter(net, layer, i, j)
        {
            return false;
        }
    }
    for &(axis, (i, j)) in &wires {
        if board.wire(layer, axis, i, j).is_some() || !board.can_wire(net, layer, axis, i, j) {
            return false;
        }
    }

    board.set_wire(layer, meander.axis, a.0, a.1, None);
    for &(i, j) in &nodes {
        let index = board.index(layer, i, j);
        board.claim(index, Some(net));
    }
    for &(axis, (i, j)) in &wires {
        board.set_wire(layer, axis, i, j, Some(net));
    }

    let reach = 3;
    let all = nodes.iter().chain([&a, &b]);
    let (i0, j0) = all.clone().fold((i32::MAX, i32::MAX), |m, &(i, j)| (m.0.min(i), m.1.min(j)));
    let (i1, j1) = all.fold((i32::MIN, i32::MIN), |m, &(i, j)| (m.0.max(i), m.1.max(j)));
    let range = (i0 - reach, j0 - reach, i1 + reach, j1 + reach);
    let outline_clean = !board.is_power(net)
        || finish::outline_faults(board, net, layer, &fixed[layer_number(layer)]).is_empty();
    if board.clashes_of(net, range).is_empty() && outline_clean {
        return true;
    }
    take_back(board, net, meander);
    false
}

// Restores the wire that a drawn meander replaced
fn take_back(board: &mut Board, net: NetId, meander: &Meander) {
    let layer = meander.layer;
    for (axis, (i, j)) in meander.new_wires() {
        board.set_wire(layer, axis, i, j, None);
    }
    for (i, j) in meander.new_nodes() {
        let index = board.index(layer, i, j);
        board.claim(index, None);
    }
    let [a, _] = meander.ends();
    board.set_wire(layer, meander.axis, a.0, a.1, Some(net));
}

// Wires without landings, both sides, every depth
fn candidates(board: &Board, net: NetId) -> Vec<Meander> {
    let mut found = Vec::new();
    for layer in LAYERS {
        for j in 0..board.grid.nj {
            for i in 0..board.grid.ni {
                for axis in [Axis::X, Axis::Y] {
                    if board.wire(layer, axis, i, j) != Some(net) {
                        continue;
                    }
                    let (di, dj) = axis.step();
                    let landed = [(i, j), (i + di, j + dj)]
                        .iter()
                        .any(|&(ei, ej)| board.landing(board.index(layer, ei, ej)).is_some());
                    if landed {
                        continue;
                    }
                    for side in [1, -1] {
                        for depth in 1..=DEPTH {
                            found.push(Meander { layer, axis, start: (i, j), side, depth });
                        }
                    }
                }
            }
        }
    }
    found
}

// GROUPS

// Shortest net first, smallest spread left
pub fn match_group(
    board: &mut Board,
    nets: &[NetId],
    tolerance: i64,
    fixed: &[Vec<Vec<Rect>>],
) -> Result<i64, i64> {
    loop {
        let lengths: Vec<i64> = nets.iter().map(|&net| board.length(net)).collect();
        let now = spread(&lengths);
        if within(&lengths, tolerance) {
            return Ok(now);
        }

        let shortest = (0..nets.len()).min_by_key(|&k| (lengths[k], k)).unwrap_or(0);
        let net = nets[shortest];
        let mut options: Vec<(i64, usize, Meander)> = candidates(board, net)
            .into_iter()
            .enumerate()
            .map(|(order, meander)| {
                let mut after = lengths.clone();
                after[shortest] += meander.added(board);
                (spread(&after), order, meander)
            })
            .filter(|&(after, ..)| after < now)
            .collect();
        options.sort_by_key(|&(after, order, _)| (after, order));

        let own = &fixed[net as usize];
        let drawn =
            options.iter().find(|(_, _, meander)| try_meander(board, net, meander, own)).is_some();
        if !drawn {
            return Err(now);
        }
    }
}

// TARGET LENGTHS

// Whether whole meanders, any number of pitches deep along either axis, can add a length
// that ends within the tolerance of the shortfall. It assumes room for every meander.
pub fn reachable(short: i64, tolerance: i64, steps: [i64; 2]) -> bool {
    if short.abs() <= tolerance {
        return true;
    }
    if short < 0 || steps.iter().any(|&step| step <= 0) {
        return false;
    }
    let [first, second] = steps;
    (0..=(short + tolerance) / first).any(|count| {
        let rest = short - count * first;
        let fewest = ((rest - tolerance).max(0) + second - 1) / second;
        fewest * second <= rest + tolerance
    })
}

// Meanders tried for one net before its target length is given up
const ATTEMPTS: usize = 2000;

// Longest meander first that still leaves a reachable shortfall; a meander after which
// the rest cannot be drawn is taken back and the next one tried. Err gives the length
// reached when the net is too long or no set of meanders fits.
pub fn reach_length(
    board: &mut Board,
    net: NetId,
    target: i64,
    tolerance: i64,
    fixed: &[Vec<Vec<Rect>>],
) -> Result<i64, i64> {
    let steps = [2 * board.pitch(Axis::X), 2 * board.pitch(Axis::Y)];
    let mut left = ATTEMPTS;
    let own = &fixed[net as usize];
    if lengthen(board, net, (target, tolerance), steps, own, &mut left) {
        Ok(board.length(net))
    } else {
        Err(board.length(net))
    }
}

fn lengthen(
    board: &mut Board,
    net: NetId,
    (target, tolerance): (i64, i64),
    steps: [i64; 2],
    own: &[Vec<Rect>],
    left: &mut usize,
) -> bool {
    let short = target - board.length(net);
    if short.abs() <= tolerance {
        return true;
    }
    if short < 0 {
        return false;
    }

    let mut options: Vec<(i64, usize, Meander)> = candidates(board, net)
        .into_iter()
        .enumerate()
        .map(|(order, meander)| (short - meander.added(board), order, meander))
        .filter(|&(rest, ..)| reachable(rest, tolerance, steps))
        .collect();
    options.sort_by_key(|&(rest, order, _)| (rest.abs(), order));

    for (_, _, meander) in &options {
        if *left == 0 {
            return false;
        }
        *left -= 1;
        if !try_meander(board, net, meander, own) {
            continue;
        }
        if lengthen(board, net, (target, tolerance), steps, own, left) {
            return true;
        }
        take_back(board, net, meander);
    }
    false
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spread_takes_the_extremes_in_either_order() {
        assert_eq!(spread(&[1000, 1500]), 500);
        assert_eq!(spread(&[1500, 1000]), 500);
        assert_eq!(spread(&[1200, 900, 1400]), 500);
        assert_eq!(spread(&[1400, 900, 1200]), 500);
        assert_eq!(spread(&[700]), 0);
        assert_eq!(spread(&[]), 0);
    }

    #[test]
    fn tolerance_holds_at_the_limit_and_fails_one_nm_past() {
        assert!(within(&[1000, 1500], 500));
        assert!(within(&[1500, 1000], 500));
        assert!(!within(&[1000, 1501], 500));
        assert!(!within(&[1501, 1000], 500));
        assert!(!within(&[1000, 1500], 499));
    }

    #[test]
    fn shortfall_is_reachable_in_whole_meanders_only() {
        let steps = [960, 840];
        assert!(reachable(0, 250, steps));
        assert!(reachable(250, 250, steps));
        assert!(reachable(-250, 250, steps));
        assert!(!reachable(-251, 250, steps));
        assert!(!reachable(251, 250, steps));
        assert!(reachable(590, 250, steps));
        assert!(reachable(1210, 250, steps));
        // 1.3 um lies between one meander of 0.96 um and two of 0.84 um
        assert!(!reachable(1300, 250, steps));
        assert!(reachable(1300, 400, steps));
        // 4.92 um is the longest sum that 0.96 and 0.84 um meanders cannot make
        for short in 4_900..7_000 {
            assert!(reachable(short, 250, steps), "{short}");
        }
        assert!(!reachable(1000, 250, [0, 840]));
    }

    #[test]
    fn meander_legs_and_cross_wire_join_the_ends() {
        let meander =
            Meander { layer: Layer::M3, axis: Axis::X, start: (4, 4), side: -1, depth: 2 };
        assert_eq!(meander.new_nodes(), vec![(4, 3), (4, 2), (5, 3), (5, 2)]);
        assert_eq!(
            meander.new_wires(),
            vec![
                (Axis::Y, (4, 3)),
                (Axis::Y, (4, 2)),
                (Axis::Y, (5, 3)),
                (Axis::Y, (5, 2)),
                (Axis::X, (4, 2)),
            ]
        );

        let up = Meander { side: 1, depth: 1, ..meander };
        assert_eq!(up.new_nodes(), vec![(4, 5), (5, 5)]);
        assert_eq!(up.new_wires(), vec![(Axis::Y, (4, 4)), (Axis::Y, (5, 4)), (Axis::X, (4, 5))]);
    }
}
