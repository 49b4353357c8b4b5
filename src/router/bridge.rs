use crate::geom::Rect;

use super::blockage::{FixedShape, NetId};
use super::board::LAYERS;
use super::finish::{covered, Groups};
use super::outline;
use super::rules::{self, gap_squared, joins, metal, shape_layer, MANUFACTURING_GRID};
use super::{Grid, Node, ShapeLayer};

// BRIDGES
// Two fixed shapes of a routed net closer than the space leave a notch that no routed
// wire fills, since a wire is narrower than most pads. Each such gap gets a bridge of the
// net's metal, drawn with its routing, which makes the two shapes one.

pub fn bridges(fixed: &[FixedShape], routed: usize) -> Result<Vec<FixedShape>, String> {
    let mut found = Vec::new();
    for net in 0..routed as NetId {
        for layer in LAYERS {
            let shape = shape_layer(layer);
            let own: Vec<Rect> = fixed
                .iter()
                .filter(|f| f.layer == shape && f.net == Some(net))
                .map(|f| f.rect)
                .collect();
            let rules = metal(layer);
            let (space, width) = (rules.space.value, rules.width.value);

            let mut drawn: Vec<Rect> = Vec::new();
            for a in 0..own.len() {
                for b in (a + 1)..own.len() {
                    let (first, second) = (own[a], own[b]);
                    if joins(&first, &second) || gap_squared(&first, &second) >= space * space {
                        continue;
                    }
                    if covered(&gap_between(&first, &second), &own) {
                        continue;
                    }
                    let bridge = bridge(&first, &second, space, width).ok_or_else(|| {
                        format!(
                            "fixed {shape:?} shapes {first:?} and {second:?} of one net are closer than {space} nm and cannot be bridged"
                        )
                    })?;
                    drawn.push(bridge);
                }
            }
            if drawn.is_empty() {
                continue;
            }

            let others = fixed.iter().filter(|f| f.layer == shape && f.net != Some(net));
            for other in others {
                let space = rules::space_to(shape, &other.rect);
                if let Some(bridge) = drawn.iter().find(|bridge| {
                    joins(bridge, &other.rect) || gap_squared(bridge, &other.rect) < space * space
                }) {
                    return Err(format!(
                        "the {shape:?} bridge {bridge:?} between fixed shapes of one net comes within {space} nm of {:?}",
                        other.rect
                    ));
                }
            }

            // the bridges may close old faults but open no new one
            let nearby: Vec<Rect> = own
                .iter()
                .filter(|r| drawn.iter().any(|bridge| gap_squared(bridge, r) < 4 * space * space))
                .copied()
                .collect();
            let before = outline::violations(&nearby, width, space);
            let with: Vec<Rect> = nearby.iter().chain(&drawn).copied().collect();
            if let Some(fault) =
                outline::violations(&with, width, space).into_iter().find(|v| !before.contains(v))
            {
                return Err(format!(
                    "a {shape:?} bridge between fixed shapes of one net leaves a {:?} fault at {:?}",
                    fault.rule,
                    fault.bounds()
                ));
            }
            found.extend(drawn.into_iter().map(|rect| FixedShape {
                layer: shape,
                rect,
                net: Some(net),
            }));
        }
    }
    Ok(found)
}

// The open space between two shapes apart; a line or point where they meet at a corner
// is widened by 1 nm, so that the shapes beside it count
fn gap_between(a: &Rect, b: &Rect) -> Rect {
    let (x0, x1) = if a.x1 <= b.x0 {
        (a.x1, b.x0)
    } else if b.x1 <= a.x0 {
        (b.x1, a.x0)
    } else {
        (a.x0.max(b.x0), a.x1.min(b.x1))
    };
    let (y0, y1) = if a.y1 <= b.y0 {
        (a.y1, b.y0)
    } else if b.y1 <= a.y0 {
        (b.y1, a.y0)
    } else {
        (a.y0.max(b.y0), a.y1.min(b.y1))
    };
    let widen = |low: i64, high: i64| if low == high { (low - 1, high + 1) } else { (low, high) };
    let ((x0, x1), (y0, y1)) = (widen(x0, x1), widen(y0, y1));
    Rect::new(x0, y0, x1, y1)
}

// Shapes facing each other are bridged across their common run, through both of them;
// shapes meeting corner to corner by a block reaching into each.
pub fn bridge(a: &Rect, b: &Rect, space: i64, width: i64) -> Option<Rect> {
    let run_x = a.x1.min(b.x1) - a.x0.max(b.x0);
    let run_y = a.y1.min(b.y1) - a.y0.max(b.y0);
    if run_x > 0 {
        let (low, high) = if a.y1 <= b.y0 { (a, b) } else { (b, a) };
        let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
        let ends = [low.x0.cmp(&high.x0), high.x1.cmp(&low.x1)];
        facing_run(x1 - x0, high.y0 - low.y1, ends, space, width)
            .then(|| Rect::new(x0, low.y0, x1, high.y1))
    } else if run_y > 0 {
        let (low, high) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
        let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
        let ends = [low.y0.cmp(&high.y0), high.y1.cmp(&low.y1)];
        facing_run(y1 - y0, high.x0 - low.x1, ends, space, width)
            .then(|| Rect::new(low.x0, y0, high.x1, y1))
    } else {
        let (left, right) = if a.x1 <= b.x0 { (a, b) } else { (b, a) };
        let (lower, upper) = if a.y1 <= b.y0 { (a, b) } else { (b, a) };
        // as wide as the space across the gap, and reaching far enough into each shape
        // that the neck between the two inner corners there is as wide as the metal
        let neck = (width as f64 / std::f64::consts::SQRT_2).ceil() as i64;
        let reach = |gap: i64| {
            let half = ceil_div(space - gap, 2).max(neck);
            ceil_div(half, MANUFACTURING_GRID) * MANUFACTURING_GRID
        };
        let (dx, dy) = (reach(right.x0 - left.x1), reach(upper.y0 - lower.y1));
        let block = Rect::new(left.x1 - dx, lower.y1 - dy, right.x0 + dx, upper.y0 + dy);
        let inside = block.x0 >= left.x0
            && block.x1 <= right.x1
            && block.y0 >= lower.y0
            && block.y1 <= upper.y1;
        inside.then_some(block)
    }
}

fn ceil_div(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step)
}

// A facing pair is bridged across a run at least as wide as the metal. Where one shape
// reaches past the run on one end and the other shape on the other, those two sides face
// each other across the bridge corner to corner and must keep the space.
fn facing_run(run: i64, gap: i64, ends: [std::cmp::Ordering; 2], space: i64, width: i64) -> bool {
    if run < width {
        return false;
    }
    let crossed = ends[0] != std::cmp::Ordering::Equal
        && ends[1] != std::cmp::Ordering::Equal
        && ends[0] != ends[1];
    !crossed || run * run + gap * gap >= space * space
}

// TERMINALS JOINED BY FIXED METAL

// Terminals of one net that its fixed shapes, bridges included, already join become one
pub fn join_terminals(
    grid: &Grid,
    net: NetId,
    terminals: &[Vec<Node>],
    fixed: &[FixedShape],
) -> Vec<Vec<Node>> {
    let own: Vec<&FixedShape> = fixed.iter().filter(|f| f.net == Some(net)).collect();
    let mut pieces = Groups::new(own.len());
    for a in 0..own.len() {
        for b in (a + 1)..own.len() {
            if touching(own[a], own[b]) {
                pieces.join(a, b);
            }
        }
    }

    let mut owners = Groups::new(terminals.len());
    let mut first_terminal: Vec<Option<usize>> = vec![None; own.len()];
    for (k, terminal) in terminals.iter().enumerate() {
        for node in terminal {
            let (x, y) = (grid.x(node.i), grid.y(node.j));
            let layer = rules::shape_layer(node.layer);
            for s in 0..own.len() {
                if own[s].layer != layer || !own[s].rect.contains_point(x, y) {
                    continue;
                }
                let piece = pieces.root(s);
                match first_terminal[piece] {
                    Some(other) => owners.join(other, k),
                    None => first_terminal[piece] = Some(k),
                }
            }
        }
    }

    let mut joined: Vec<Vec<Node>> = Vec::new();
    let mut slot_of: Vec<Option<usize>> = vec![None; terminals.len()];
    for (k, terminal) in terminals.iter().enumerate() {
        let root = owners.root(k);
        match slot_of[root] {
            None => {
                slot_of[root] = Some(joined.len());
                joined.push(terminal.clone());
            }
            Some(slot) => {
                for node in terminal {
                    if !joined[slot].contains(node) {
                        joined[slot].push(*node);
                    }
                }
            }
        }
    }
    joined
}

// Metal of one layer merged, or a cut over the metal below or above it
fn touching(a: &FixedShape, b: &FixedShape) -> bool {
    if a.layer == b.layer {
        return rules::metal_of(a.layer).is_some() && joins(&a.rect, &b.rect);
    }
    let stacked = |cut: ShapeLayer, metal: ShapeLayer| {
        rules::via(cut).is_some_and(|(_, below, above)| {
            rules::shape_layer(below) == metal || rules::shape_layer(above) == metal
        })
    };
    let overlap = a.rect.x0 < b.rect.x1
        && b.rect.x0 < a.rect.x1
        && a.rect.y0 < b.rect.y1
        && b.rect.y0 < a.rect.y1;
    overlap && (stacked(a.layer, b.layer) || stacked(b.layer, a.layer))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn pad_and_wire_one_row_apart_are_bridged_across_their_run() {
        // a Metal1 pad 310 square under a wire 210 high that ends over its middle, 160 apart
        let pad = Rect::centred(0, 0, 310, 310);
        let wire = Rect::new(-1545, 315, 105, 525);
        let bridge = bridge(&pad, &wire, 180, 160).unwrap();
        assert_eq!(bridge, Rect::new(-155, -155, 105, 525));
        assert!(outline::violations(&[pad, wire, bridge], 160, 180).is_empty());
        assert!(!outline::violations(&[pad, wire], 160, 180).is_empty());
    }

    #[test]
    fn pads_on_diagonal_neighbours_are_bridged_by_a_block_into_each() {
        // Metal3 pads 390 square at (0, 0) and (480, 420), 90 and 30 apart; the block
        // reaches 145 into each, so the inner corners stand 205 apart
        let (a, b) = (Rect::centred(0, 0, 390, 390), Rect::centred(480, 420, 390, 390));
        let bridge = bridge(&a, &b, 210, 200).unwrap();
        assert_eq!(bridge, Rect::new(50, 50, 430, 370));
        assert!(outline::violations(&[a, b, bridge], 200, 210).is_empty());
        assert!(!outline::violations(&[a, b], 200, 210).is_empty());
    }

    #[test]
    fn narrow_or_crossed_runs_are_not_bridged() {
        // 100 of run is below the Metal2 width
        let (a, b) = (Rect::new(0, 0, 300, 300), Rect::new(200, 400, 500, 700));
        assert_eq!(bridge(&a, &b, 210, 200), None);
        // 200 of run, each shape past an opposite end, 100 apart: the corners stand 224 apart
        let (a, b) = (Rect::new(0, 0, 400, 300), Rect::new(200, 400, 600, 700));
        assert!(bridge(&a, &b, 210, 200).is_some());
        assert_eq!(bridge(&a, &b, 240, 200), None);
    }
}
