use crate::geom::Rect;

// OUTLINE EDGES
// Edges of the union of rectangles, found on the grid of their coordinates and merged
// along their line

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Edge {
    pub vertical: bool,
    pub at: i64, // y of a horizontal edge, x of a vertical one
    pub from: i64,
    pub to: i64,
    // metal lies below a horizontal edge, left of a vertical one
    pub metal_before: bool,
}

// every distinct x and y of the rectangles' sides, sorted
pub fn coordinates(rects: &[Rect]) -> (Vec<i64>, Vec<i64>) {
    let mut xs: Vec<i64> = rects.iter().flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    (xs, ys)
}

pub fn edges(rects: &[Rect]) -> Vec<Edge> {
    let (xs, ys) = coordinates(rects);
    if xs.len() < 2 || ys.len() < 2 {
        return Vec::new();
    }
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);

    let mut filled = vec![false; columns * rows];
    for rect in rects.iter().filter(|r| r.x1 > r.x0 && r.y1 > r.y0) {
        let (c0, c1) = (xs.partition_point(|&x| x < rect.x0), xs.partition_point(|&x| x < rect.x1));
        let (r0, r1) = (ys.partition_point(|&y| y < rect.y0), ys.partition_point(|&y| y < rect.y1));
        for r in r0..r1 {
            for c in c0..c1 {
                filled[r * columns + c] = true;
            }
        }
    }
    let cell = |c: usize, r: usize| filled[r * columns + c];

    let mut found = Vec::new();
    for vertical in [false, true] {
        let (lines, length, along, across) =
            if vertical { (columns, rows, &ys, &xs) } else { (rows, columns, &xs, &ys) };
        for line in 0..=lines {
            // metal before and after the line at step k along it
            let sides = |k: usize| {
                let at = |l: usize| if vertical { cell(l, k) } else { cell(k, l) };
                (line > 0 && at(line - 1), line < lines && at(line))
            };
            let mut k = 0;
            while k < length {
                let (before, after) = sides(k);
                if before == after {
                    k += 1;
                    continue;
                }
                let start = k;
                while k < length && sides(k) == (before, after) {
                    k += 1;
                }
                found.push(Edge {
                    vertical,
                    at: across[line],
                    from: along[start],
                    to: along[k],
                    metal_before: before,
                });
            }
        }
    }
    found
}

// CHECKS
// Facing edges with empty space between them keep the space, facing edges with metal
// between them the width, both measured corner to corner where they do not overlap.

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Rule {
    Width,
    Space,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Violation {
    pub rule: Rule,
    pub first: Edge,
    pub second: Edge,
}

impl Violation {
    pub fn bounds(&self) -> Rect {
        let rect = |edge: &Edge| {
            if edge.vertical {
                Rect::new(edge.at, edge.from, edge.at, edge.to)
            } else {
                Rect::new(edge.from, edge.at, edge.to, edge.at)
            }
        };
        rect(&self.first).union(&rect(&self.second))
    }
}

pub fn violations(rects: &[Rect], width: i64, space: i64) -> Vec<Violation> {
    let all = edges(rects);
    let mut found = Vec::new();
    for (k, a) in all.iter().enumerate() {
        for b in &all[k + 1..] {
            if a.vertical != b.vertical || a.metal_before == b.metal_before {
                continue;
            }
            // the edge with metal before it comes first on one line
            let (low, high) =
                if a.at < b.at || (a.at == b.at && a.metal_before) { (a, b) } else { (b, a) };
            let along = (high.from - low.to).max(low.from - high.to).max(0);
            let across = high.at - low.at;
            let distance = along * along + across * across;
            let (rule, limit) =
                if low.metal_before { (Rule::Space, space) } else { (Rule::Width, width) };
            if distance < limit * limit {
                found.push(Violation { rule, first: *low, second: *high });
            }
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    // Rules broken, each once
    fn rules(rects: &[Rect]) -> Vec<Rule> {
        let mut found: Vec<Rule> =
            violations(rects, 200, 240).into_iter().map(|v| v.rule).collect();
        found.sort();
        found.dedup();
        found
    }

    #[test]
    fn rectangle_has_four_edges_and_passes_at_its_width() {
        assert_eq!(edges(&[Rect::new(0, 0, 480, 1000)]).len(), 4);
        assert!(rules(&[Rect::new(0, 0, 200, 1000)]).is_empty());
        assert_eq!(rules(&[Rect::new(0, 0, 199, 1000)]), vec![Rule::Width]);
    }

    #[test]
    fn l_and_z_bends_of_a_wide_wire_pass() {
        let l = [Rect::new(-240, -240, 720, 240), Rect::new(240, -240, 720, 660)];
        assert!(rules(&l).is_empty());
        let z = [
            Rect::new(-200, -200, 680, 200),
            Rect::new(280, 220, 1160, 620),
            Rect::new(280, -200, 680, 620),
        ];
        assert!(rules(&z).is_empty());
    }

    #[test]
    fn u_turn_closer_than_the_space_leaves_a_notch() {
        let u = |gap: i64| {
            [
                Rect::new(-200, -200, 680, 200),
                Rect::new(-200, 200 + gap, 680, 600 + gap),
                Rect::new(280, -200, 680, 600 + gap),
            ]
        };
        assert_eq!(rules(&u(20)), vec![Rule::Space]);
        assert_eq!(rules(&u(239)), vec![Rule::Space]);
        assert!(rules(&u(240)).is_empty());
    }

    #[test]
    fn corner_overlap_is_a_neck_and_corner_gap_a_space() {
        let neck = [Rect::new(0, 0, 480, 480), Rect::new(420, 420, 900, 900)];
        assert_eq!(rules(&neck), vec![Rule::Width]);
        let touch = [Rect::new(0, 0, 480, 480), Rect::new(480, 480, 900, 900)];
        assert_eq!(rules(&touch), vec![Rule::Space]);
        // 150 and 180 apart on each axis is 234 diagonally; 150 and 200 is 250
        let apart = |dy: i64| [Rect::new(0, 0, 480, 480), Rect::new(630, 480 + dy, 900, 900)];
        assert_eq!(rules(&apart(180)), vec![Rule::Space]);
        assert!(rules(&apart(200)).is_empty());
    }
}
