use crate::geom::Rect;

use super::finish::{covered, union_area, Groups};
use super::rules::{self, gap_squared, joins, metal_of, MetalRules};
use super::{Problem, Routed, ShapeLayer};

// Fixed shapes of no net get a net each
#[derive(Clone, Debug)]
pub struct Item {
    pub layer: ShapeLayer,
    pub rect: Rect,
    pub net: String,
}

pub fn items(problem: &Problem, routed: &Routed) -> Vec<Item> {
    let mut list = Vec::new();
    for (k, shape) in problem.fixed.iter().enumerate() {
        let net = shape.net.clone().unwrap_or_else(|| format!("<fixed {k}>"));
        list.push(Item { layer: shape.layer, rect: shape.rect, net });
    }
    for shape in &routed.shapes {
        list.push(Item { layer: shape.layer, rect: shape.rect, net: shape.net.clone() });
    }
    list
}

// Rules, window and joined terminals
pub fn check(problem: &Problem, routed: &Routed) -> Vec<String> {
    let all = items(problem, routed);
    let mut errors = check_items(&all);
    for shape in &routed.shapes {
        if !problem.window.contains(&shape.rect) {
            errors.push(format!(
                "{} leaves the window: {:?} {:?}",
                shape.net, shape.layer, shape.rect
            ));
        }
    }
    errors.extend(check_joined(problem, &all));
    errors
}

pub fn check_items(all: &[Item]) -> Vec<String> {
    let mut errors = Vec::new();
    for layer in rules::SHAPE_LAYERS {
        let on_layer: Vec<&Item> = all.iter().filter(|item| item.layer == layer).collect();
        match metal_of(layer) {
            Some(metal) => check_metal(layer, rules::metal(metal), &on_layer, &mut errors),
            None => check_vias(layer, &on_layer, all, &mut errors),
        }
    }
    errors
}

// METAL

fn components(shapes: &[&Item]) -> Vec<usize> {
    let mut groups = Groups::new(shapes.len());
    for a in 0..shapes.len() {
        for b in (a + 1)..shapes.len() {
            if shapes[a].net == shapes[b].net && joins(&shapes[a].rect, &shapes[b].rect) {
                groups.join(a, b);
            }
        }
    }
    (0..shapes.len()).map(|k| groups.root(k)).collect()
}

fn is_wide(rules: &MetalRules, rect: &Rect) -> bool {
    rect.width().min(rect.height()) > rules.wide.width_over
}

fn parallel_run(a: &Rect, b: &Rect) -> i64 {
    let across = a.x1.min(b.x1) - a.x0.max(b.x0);
    let along = a.y1.min(b.y1) - a.y0.max(b.y0);
    if across > 0 && along <= 0 {
        across
    } else if along > 0 && across <= 0 {
        along
    } else {
        0
    }
}

fn check_metal(layer: ShapeLayer, rules: &MetalRules, shapes: &[&Item], errors: &mut Vec<String>) {
    let component = components(shapes);

    // shorts and spaces between merged shapes
    for a in 0..shapes.len() {
        for b in (a + 1)..shapes.len() {
            let (first, second) = (shapes[a], shapes[b]);
            if first.net != second.net
                && (joins(&first.rect, &second.rect) || first.rect.overlaps(&second.rect))
            {
                errors.push(format!(
                    "short on {layer:?} between {} and {} at {:?}",
                    first.net, second.net, first.rect
                ));
                continue;
            }
            if component[a] == component[b] {
                continue;
            }
            let wide = (is_wide(rules, &first.rect) || is_wide(rules, &second.rect))
                && parallel_run(&first.rect, &second.rect) > rules.wide.run_over;
            let (name, space) = if wide {
                (rules.wide.name, rules.wide.space)
            } else {
                (rules.space.name, rules.space.value)
            };
            let gap = gap_squared(&first.rect, &second.rect);
            if gap < space * space {
                errors.push(format!(
                    "{name}: {} and {} {:.1} apart at {:?} and {:?}",
                    first.net,
                    second.net,
                    (gap as f64).sqrt(),
                    first.rect,
                    second.rect
                ));
            }
        }
    }

    // width, notches and area of each merged shape
    let mut heads: Vec<usize> = component.clone();
    heads.sort_unstable();
    heads.dedup();
    for head in heads {
        let rects: Vec<Rect> =
            (0..shapes.len()).filter(|&k| component[k] == head).map(|k| shapes[k].rect).collect();
        let net = &shapes[head].net;
        check_raster(layer, rules, &rects, net, errors);

        let area = union_area(&rects);
        if area < rules.area.value {
            errors.push(format!(
                "{}: {net} has a piece of {area} nm² at {:?}",
                rules.area.name, rects[0]
            ));
        }
    }
}

// Runs along rows and columns of one merged shape
fn check_raster(
    layer: ShapeLayer,
    rules: &MetalRules,
    rects: &[Rect],
    net: &str,
    errors: &mut Vec<String>,
) {
    let (xs, ys) = super::outline::coordinates(rects);
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);

    let mut filled = vec![false; columns * rows];
    for rect in rects {
        let (c0, c1) = (xs.partition_point(|&x| x < rect.x0), xs.partition_point(|&x| x < rect.x1));
        let (r0, r1) = (ys.partition_point(|&y| y < rect.y0), ys.partition_point(|&y| y < rect.y1));
        for r in r0..r1 {
            for c in c0..c1 {
                filled[r * columns + c] = true;
            }
        }
    }

    let mut report = |what: &str, name: &str, size: i64, at: (i64, i64)| {
        errors.push(format!("{name}: {net} {what} {size} on {layer:?} near {at:?}"));
    };
    let lines: [(usize, usize, &Vec<i64>, &Vec<i64>); 2] =
        [(rows, columns, &xs, &ys), (columns, rows, &ys, &xs)];
    for (direction, &(count, length, along, across)) in lines.iter().enumerate() {
        for line in 0..count {
            let cell = |k: usize| {
                if direction == 0 {
                    filled[line * columns + k]
                } else {
                    filled[k * columns + line]
                }
            };
            let mut k = 0;
            let mut seen_metal = false;
            while k < length {
                let state = cell(k);
                let start = k;
                while k < length && cell(k) == state {
                    k += 1;
                }
                let size = along[k] - along[start];
                let at = if direction == 0 {
                    (along[start], across[line])
                } else {
                    (across[line], along[start])
                };
                if state && size < rules.width.value {
                    report("is narrow:", rules.width.name, size, at);
                }
                if !state && seen_metal && k < length && size < rules.space.value {
                    report("has a notch of", rules.space.name, size, at);
                }
                seen_metal |= state;
            }
        }
    }
}

// VIAS

fn check_vias(layer: ShapeLayer, cuts: &[&Item], all: &[Item], errors: &mut Vec<String>) {
    let (rules, below, above) = rules::via(layer).expect("a via layer");
    let size = rules.size.value;

    for (k, cut) in cuts.iter().enumerate() {
        if cut.rect.width() != size || cut.rect.height() != size {
            errors.push(format!(
                "{}: {} cut {:?} is not {size} square",
                rules.size.name, cut.net, cut.rect
            ));
        }
        for other in &cuts[k + 1..] {
            if cut.rect == other.rect && cut.net == other.net {
                continue;
            }
            if gap_squared(&cut.rect, &other.rect) < rules.space.value * rules.space.value {
                errors.push(format!(
                    "{}: {} and {} cuts at {:?} and {:?}",
                    rules.space.name, cut.net, other.net, cut.rect, other.rect
                ));
            }
        }

        for (metal, enclosure) in [(below, rules.below), (above, rules.above)] {
            let metal_layer = rules::shape_layer(metal);
            let metals: Vec<Rect> = all
                .iter()
                .filter(|item| item.layer == metal_layer && item.net == cut.net)
                .map(|item| item.rect)
                .collect();
            let (side, endcap) = (enclosure.side.value, enclosure.endcap.value);
            let r = cut.rect;
            if !covered(&r.grow(side), &metals) {
                errors.push(format!(
                    "{}: {} cut {r:?} on {metal_layer:?}",
                    enclosure.side.name, cut.net
                ));
                continue;
            }
            let along_x = Rect::new(r.x0 - endcap, r.y0 - side, r.x1 + endcap, r.y1 + side);
            let along_y = Rect::new(r.x0 - side, r.y0 - endcap, r.x1 + side, r.y1 + endcap);
            if !covered(&along_x, &metals) && !covered(&along_y, &metals) {
                errors.push(format!(
                    "{}: {} cut {r:?} on {metal_layer:?}",
                    enclosure.endcap.name, cut.net
                ));
            }
        }
    }
}

// CONNECTIONS

// Terminals of each net in one piece
pub fn check_joined(problem: &Problem, all: &[Item]) -> Vec<String> {
    let mut errors = Vec::new();
    for net in &problem.nets {
        let own: Vec<&Item> = all.iter().filter(|item| item.net == net.name).collect();
        let mut groups = Groups::new(own.len());
        for a in 0..own.len() {
            for b in (a + 1)..own.len() {
                let (first, second) = (own[a], own[b]);
                let touching = if first.layer == second.layer {
                    joins(&first.rect, &second.rect)
                } else {
                    stacked(first.layer, second.layer) && first.rect.overlaps(&second.rect)
                };
                if touching {
                    groups.join(a, b);
                }
            }
        }

        let mut first_root = None;
        for (k, terminal) in net.terminals.iter().enumerate() {
            let Some(node) = terminal.first() else {
                errors.push(format!("terminal {k} of {} is empty", net.name));
                continue;
            };
            let (x, y) = (problem.grid.x(node.i), problem.grid.y(node.j));
            let layer = rules::shape_layer(node.layer);
            let roots: Vec<usize> = (0..own.len())
                .filter(|&k| own[k].layer == layer && own[k].rect.contains_point(x, y))
                .map(|k| groups.root(k))
                .collect();
            let Some(&here) = roots.first() else {
                errors.push(format!("terminal {k} of {} has no metal at {node:?}", net.name));
                continue;
            };
            match first_root {
                None => first_root = Some(here),
                Some(start) if roots.contains(&start) => {}
                Some(_) => {
                    errors.push(format!("terminal {k} of {} is not joined to terminal 0", net.name))
                }
            }
        }
    }
    errors
}

fn stacked(a: ShapeLayer, b: ShapeLayer) -> bool {
    use ShapeLayer::*;
    matches!(
        (a, b),
        (Via1, Metal1)
            | (Via1, Metal2)
            | (Metal1, Via1)
            | (Metal2, Via1)
            | (Via2, Metal2)
            | (Via2, Metal3)
            | (Metal2, Via2)
            | (Metal3, Via2)
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn item(layer: ShapeLayer, rect: Rect, net: &str) -> Item {
        Item { layer, rect, net: net.to_string() }
    }

    fn errors(items: &[Item]) -> Vec<String> {
        check_items(items)
    }

    // a Metal2 line 200 wide and 800 long, area 160000
    fn line(x0: i64, net: &str) -> Item {
        item(ShapeLayer::Metal2, Rect::new(x0, 0, x0 + 200, 800), net)
    }

    fn only(found: &[String], name: &str) -> bool {
        !found.is_empty() && found.iter().all(|e| e.starts_with(name))
    }

    #[test]
    fn metal2_space_passes_at_210_and_fails_at_209_whatever_the_nets() {
        assert!(errors(&[line(0, "a"), line(410, "b")]).is_empty());
        assert!(only(&errors(&[line(0, "a"), line(409, "b")]), "M2.b:"));
        assert!(only(&errors(&[line(0, "a"), line(409, "a")]), "M2.b:"));
    }

    #[test]
    fn corner_to_corner_space_is_euclidean() {
        // 150 and 150 apart on each axis is 212 diagonally; 148 and 148 is 209
        let corner =
            |d: i64| item(ShapeLayer::Metal2, Rect::new(200 + d, 800 + d, 400 + d, 1600 + d), "b");
        assert!(errors(&[line(0, "a"), corner(150)]).is_empty());
        assert!(only(&errors(&[line(0, "a"), corner(148)]), "M2.b:"));
    }

    #[test]
    fn metal2_width_passes_at_200_and_fails_at_199() {
        let narrow = item(ShapeLayer::Metal2, Rect::new(0, 0, 199, 1000), "a");
        let wide_enough = item(ShapeLayer::Metal2, Rect::new(0, 0, 200, 1000), "a");
        assert!(errors(&[wide_enough]).is_empty());
        assert!(only(&errors(&[narrow]), "M2.a:"));
    }

    #[test]
    fn metal1_width_and_space_limits() {
        let bar = |x0: i64, width: i64, net: &str| {
            item(ShapeLayer::Metal1, Rect::new(x0, 0, x0 + width, 1000), net)
        };
        assert!(errors(&[bar(0, 160, "a"), bar(340, 160, "b")]).is_empty());
        assert!(only(&errors(&[bar(0, 159, "a")]), "M1.a:"));
        assert!(only(&errors(&[bar(0, 160, "a"), bar(339, 160, "b")]), "M1.b:"));
    }

    #[test]
    fn area_passes_at_the_minimum_and_fails_one_row_short() {
        let piece = |length: i64| item(ShapeLayer::Metal2, Rect::new(0, 0, 200, length), "a");
        assert!(errors(&[piece(720)]).is_empty());
        assert!(only(&errors(&[piece(719)]), "M2.d:"));
        let metal1 = |length: i64| item(ShapeLayer::Metal1, Rect::new(0, 0, 200, length), "a");
        assert!(errors(&[metal1(450)]).is_empty());
        assert!(only(&errors(&[metal1(449)]), "M1.d:"));
    }

    #[test]
    fn notch_inside_one_net_counts_as_space() {
        // a U whose arms stand 209 apart, then 210
        let u = |gap: i64| {
            vec![
                item(ShapeLayer::Metal2, Rect::new(0, 0, 200, 800), "a"),
                item(ShapeLayer::Metal2, Rect::new(200 + gap, 0, 400 + gap, 800), "a"),
                item(ShapeLayer::Metal2, Rect::new(0, 0, 400 + gap, 200), "a"),
            ]
        };
        assert!(errors(&u(210)).is_empty());
        assert!(only(&errors(&u(209)), "M2.b:"));
    }

    #[test]
    fn wide_line_needs_the_wide_space_past_its_run() {
        let wide = item(ShapeLayer::Metal2, Rect::new(0, 0, 391, 2000), "a");
        let beside = |x0: i64, length: i64| {
            item(ShapeLayer::Metal2, Rect::new(x0, 0, x0 + 200, length), "b")
        };
        assert!(errors(&[wide.clone(), beside(391 + 240, 2000)]).is_empty());
        assert!(only(&errors(&[wide.clone(), beside(391 + 239, 2000)]), "M2.e:"));
        assert!(errors(&[wide.clone(), beside(391 + 210, 1000)]).is_empty());
        let narrow = item(ShapeLayer::Metal2, Rect::new(0, 0, 390, 2000), "a");
        assert!(errors(&[narrow, beside(390 + 210, 2000)]).is_empty());
    }

    #[test]
    fn short_between_nets_is_caught() {
        let found = errors(&[line(0, "a"), line(100, "b")]);
        assert!(found.iter().any(|e| e.starts_with("short")));
    }

    // a cut at the origin on landings 290 long and as high as the router draws them, each
    // shifted by the given offsets
    fn via(layer: ShapeLayer, below: (i64, i64), above: (i64, i64), cut: i64) -> Vec<Item> {
        let (_, lower, upper) = rules::via(layer).unwrap();
        let landing = |metal, (dx, dy): (i64, i64)| {
            let height = rules::drawn(metal).wire;
            let rect = Rect::centred(dx, dy, 290, height);
            // a tail keeps the piece above the minimum area
            let tail = Rect::new(rect.x0, rect.y0 - 600, rect.x0 + 210, rect.y0 + 1);
            let shape = rules::shape_layer(metal);
            [item(shape, rect, "a"), item(shape, tail, "a")]
        };
        let mut items = Vec::new();
        items.extend(landing(lower, below));
        items.extend(landing(upper, above));
        items.push(item(layer, Rect::centred(0, 0, cut, cut), "a"));
        items
    }

    #[test]
    fn via1_enclosure_holds_at_the_limits_and_fails_one_nm_short() {
        let layer = ShapeLayer::Via1;
        assert!(errors(&via(layer, (0, 0), (0, 0), 190)).is_empty());
        assert!(only(&errors(&via(layer, (0, 1), (0, 0), 190)), "V1.c:"));
        assert!(only(&errors(&via(layer, (1, 0), (0, 0), 190)), "V1.c1:"));
        assert!(only(&errors(&via(layer, (0, 0), (0, 1), 190)), "M2.c:"));
        assert!(only(&errors(&via(layer, (0, 0), (1, 0), 190)), "M2.c1:"));
    }

    #[test]
    fn via2_enclosure_holds_at_the_limits_and_fails_one_nm_short() {
        let layer = ShapeLayer::Via2;
        assert!(errors(&via(layer, (0, 0), (0, 0), 190)).is_empty());
        assert!(only(&errors(&via(layer, (0, 1), (0, 0), 190)), "V2.c:"));
        assert!(only(&errors(&via(layer, (1, 0), (0, 0), 190)), "V2.c1:"));
        assert!(only(&errors(&via(layer, (0, 0), (0, 1), 190)), "M3.c:"));
        assert!(only(&errors(&via(layer, (0, 0), (1, 0), 190)), "M3.c1:"));
    }

    #[test]
    fn via_must_be_exactly_its_size() {
        assert!(only(&errors(&via(ShapeLayer::Via1, (0, 0), (0, 0), 188)), "V1.a:"));
        let found = errors(&via(ShapeLayer::Via2, (0, 0), (0, 0), 192));
        assert!(found.iter().any(|e| e.starts_with("V2.a:")));
    }

    #[test]
    fn wide_metal1_line_needs_220_past_its_run() {
        let rail = item(ShapeLayer::Metal1, Rect::new(0, 0, 5000, 480), "a");
        let beside = |y0: i64| item(ShapeLayer::Metal1, Rect::new(0, y0, 2000, y0 + 210), "b");
        assert!(errors(&[rail.clone(), beside(480 + 220)]).is_empty());
        assert!(only(&errors(&[rail.clone(), beside(480 + 219)]), "M1.e:"));
        let narrow = item(ShapeLayer::Metal1, Rect::new(0, 0, 5000, 300), "a");
        assert!(errors(&[narrow, beside(300 + 180)]).is_empty());
    }

    #[test]
    fn via_space_passes_at_220_and_fails_at_219() {
        let cut = |x: i64, net: &str| item(ShapeLayer::Via2, Rect::centred(x, 0, 190, 190), net);
        let strip =
            |layer, net: &str, x0: i64, x1: i64| item(layer, Rect::new(x0, -100, x1, 100), net);
        let pair = |x: i64| {
            vec![
                cut(0, "a"),
                cut(x, "b"),
                strip(ShapeLayer::Metal2, "a", -145, 145),
                strip(ShapeLayer::Metal3, "a", -145, 145),
                strip(ShapeLayer::Metal2, "b", x - 145, x + 145),
                strip(ShapeLayer::Metal3, "b", x - 145, x + 145),
            ]
        };
        let via_errors =
            |x| errors(&pair(x)).into_iter().filter(|e| e.starts_with("V2.")).collect::<Vec<_>>();
        assert!(via_errors(410).is_empty());
        assert!(only(&via_errors(409), "V2.b:"));
    }

    #[test]
    fn missing_metal_over_a_via_fails() {
        let bare = vec![item(ShapeLayer::Via1, Rect::centred(0, 0, 190, 190), "a")];
        let found = errors(&bare);
        assert!(found.iter().any(|e| e.starts_with("V1.c")));
        assert!(found.iter().any(|e| e.starts_with("M2.c")));
    }
}
