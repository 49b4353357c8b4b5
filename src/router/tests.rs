use std::time::Instant;

use crate::geom::Rect;

use super::board::{Axis, Board};
use super::check;
use super::finish::{self, union_area};
use super::rules::{self, shape_layer};
use super::*;

// FIXTURES

fn grid(ni: i32, nj: i32) -> Grid {
    Grid { x0: 0, y0: 0, px: 480, py: 420, ni, nj }
}

fn open_window(grid: &Grid) -> Rect {
    Rect::new(
        grid.x(0) - 500,
        grid.y(0) - 500,
        grid.x(grid.ni - 1) + 500,
        grid.y(grid.nj - 1) + 500,
    )
}

fn empty(grid: Grid) -> Problem {
    Problem {
        grid,
        window: open_window(&grid),
        fixed: Vec::new(),
        nets: Vec::new(),
        groups: Vec::new(),
        targets: Vec::new(),
    }
}

fn node(layer: Layer, i: i32, j: i32) -> Node {
    Node { layer, i, j }
}

// Pin bar drawn like a routed wire, with its nodes
fn bar(
    problem: &mut Problem,
    net: &str,
    layer: Layer,
    (i, j): (i32, i32),
    step: (i32, i32),
    count: i32,
) -> Vec<Node> {
    let half = rules::drawn(layer).wire / 2;
    let (last_i, last_j) = (i + step.0 * (count - 1), j + step.1 * (count - 1));
    let g = &problem.grid;
    let rect = Rect::new(g.x(i) - half, g.y(j) - half, g.x(last_i) + half, g.y(last_j) + half);
    problem.fixed.push(Fixed { layer: shape_layer(layer), rect, net: Some(net.to_string()) });
    (0..count).map(|k| node(layer, i + step.0 * k, j + step.1 * k)).collect()
}

fn block(problem: &mut Problem, layer: ShapeLayer, rect: Rect) {
    problem.fixed.push(Fixed { layer, rect, net: None });
}

// Shapes of an unrouted net, merged by the checker
fn wall(problem: &mut Problem, rect: Rect) {
    problem.fixed.push(Fixed { layer: ShapeLayer::Metal2, rect, net: Some("wall".into()) });
}

fn add_net(problem: &mut Problem, name: &str, terminals: Vec<Vec<Node>>) {
    problem.nets.push(NetSpec { name: name.to_string(), terminals, power: None });
}

fn assert_clean(problem: &Problem, routed: &Routed) {
    let errors = check::check(problem, routed);
    assert!(errors.is_empty(), "{errors:#?}");
}

fn routed_area(routed: &Routed, net: &str, layer: ShapeLayer) -> i64 {
    let rects: Vec<Rect> =
        routed.shapes.iter().filter(|s| s.net == net && s.layer == layer).map(|s| s.rect).collect();
    union_area(&rects)
}

const X: (i32, i32) = (1, 0);
const Y: (i32, i32) = (0, 1);

// PLAIN ROUTES

#[test]
fn two_nets_across_layers_route_clean() {
    let mut problem = empty(grid(16, 12));
    let a0 = bar(&mut problem, "a", Layer::M2, (2, 1), Y, 3);
    let a1 = bar(&mut problem, "a", Layer::M2, (12, 8), Y, 3);
    let b0 = bar(&mut problem, "b", Layer::M1, (3, 6), X, 2);
    let b1 = bar(&mut problem, "b", Layer::M3, (11, 2), X, 3);
    add_net(&mut problem, "a", vec![a0, a1]);
    add_net(&mut problem, "b", vec![b0, b1]);

    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);
    assert!(routed.lengths["a"] > 0 && routed.lengths["b"] > 0);
}

#[test]
fn three_terminals_join_into_one_tree() {
    let mut problem = empty(grid(16, 12));
    let t0 = bar(&mut problem, "t", Layer::M2, (2, 1), Y, 3);
    let t1 = bar(&mut problem, "t", Layer::M2, (12, 1), Y, 3);
    let t2 = bar(&mut problem, "t", Layer::M2, (7, 8), Y, 3);
    add_net(&mut problem, "t", vec![t0.clone(), t1.clone(), t2.clone()]);

    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);

    // the nearest terminal joins first whichever order the others are listed in
    problem.nets[0].terminals = vec![t0, t2, t1];
    assert_eq!(route(&problem).unwrap().shapes, routed.shapes);
}

#[test]
fn walled_in_terminal_is_unroutable_by_name() {
    let mut problem = empty(grid(16, 14));
    let g = problem.grid;
    let ok0 = bar(&mut problem, "ok", Layer::M2, (12, 1), Y, 3);
    let ok1 = bar(&mut problem, "ok", Layer::M2, (14, 8), Y, 3);
    let w0 = bar(&mut problem, "w", Layer::M2, (5, 5), Y, 3);
    let w1 = bar(&mut problem, "w", Layer::M2, (10, 8), Y, 3);

    // Metal2 walls 210 from the bar, plates over and under it
    let (left, right) = (g.x(5) - 100, g.x(5) + 100);
    let (bottom, top) = (g.y(5) - 100, g.y(7) + 100);
    wall(&mut problem, Rect::new(left - 410, bottom - 410, left - 210, top + 410));
    wall(&mut problem, Rect::new(right + 210, bottom - 410, right + 410, top + 410));
    wall(&mut problem, Rect::new(left - 210, bottom - 410, right + 210, bottom - 210));
    wall(&mut problem, Rect::new(left - 210, top + 210, right + 210, top + 410));
    block(&mut problem, ShapeLayer::Metal1, Rect::new(g.x(3), g.y(3), g.x(7), g.y(9)));
    block(&mut problem, ShapeLayer::Metal3, Rect::new(g.x(3), g.y(3), g.x(7), g.y(9)));

    add_net(&mut problem, "ok", vec![ok0, ok1]);
    add_net(&mut problem, "w", vec![w0, w1]);
    assert_eq!(route(&problem).unwrap_err(), RouteError::Unroutable { net: "w".into() });

    // one wall lifted, the same net routes
    problem.fixed.remove(problem.fixed.len() - 3);
    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);
}

// LANDINGS

fn empty_board() -> Board {
    let g = grid(10, 10);
    Board::new(g, &open_window(&g), &[], &[])
}

fn land(board: &mut Board, net: u32, layer: Layer, (i, j): (i32, i32), axis: Axis) {
    let index = board.index(layer, i, j);
    board.claim(index, Some(net));
    board.set_landing(index, Some(axis));
}

#[test]
fn x_landings_of_two_nets_may_not_sit_on_x_neighbours() {
    let mut board = empty_board();
    for layer in [Layer::M2, Layer::M3] {
        land(&mut board, 0, layer, (3, 3), Axis::X);
        assert!(!board.can_land(1, layer, Axis::X, 4, 3, false));
        assert!(!board.can_land(1, layer, Axis::X, 2, 3, false));
        assert!(board.can_land(1, layer, Axis::Y, 4, 3, false));
        assert!(board.can_land(1, layer, Axis::X, 5, 3, false));
        assert!(board.can_enter(1, layer, 4, 3));
    }

    // 190 apart is enough on Metal1
    land(&mut board, 0, Layer::M1, (3, 3), Axis::X);
    assert!(board.can_land(1, Layer::M1, Axis::X, 4, 3, false));
}

#[test]
fn same_net_x_landings_on_x_neighbours_need_the_wire_between() {
    let mut board = empty_board();
    land(&mut board, 0, Layer::M2, (3, 3), Axis::X);
    let next = board.index(Layer::M2, 4, 3);
    board.claim(next, Some(0));
    assert!(!board.can_land(0, Layer::M2, Axis::X, 4, 3, true));

    board.set_wire(Layer::M2, Axis::X, 3, 3, Some(0));
    assert!(board.can_land(0, Layer::M2, Axis::X, 4, 3, true));
}

#[test]
fn y_landing_is_refused_next_to_an_occupied_y_neighbour() {
    let mut board = empty_board();
    let taken = board.index(Layer::M2, 3, 4);
    board.claim(taken, Some(0));

    assert!(!board.can_land(1, Layer::M2, Axis::Y, 3, 3, false));
    assert!(!board.can_land(1, Layer::M2, Axis::Y, 3, 5, false));
    assert!(board.can_land(1, Layer::M2, Axis::X, 3, 3, false));
    assert!(board.can_land(1, Layer::M2, Axis::Y, 3, 2, false));
    assert!(board.can_land(1, Layer::M2, Axis::Y, 4, 4, false));

    // the same holds on Metal1, where 170 is left against 180
    let taken = board.index(Layer::M1, 3, 4);
    board.claim(taken, Some(0));
    assert!(!board.can_land(1, Layer::M1, Axis::Y, 3, 3, false));
    assert!(board.can_land(1, Layer::M1, Axis::X, 3, 3, false));

    // a net's own y-landing next to its own node needs the wire between them
    assert!(!board.can_land(0, Layer::M2, Axis::Y, 3, 3, true));
    board.set_wire(Layer::M2, Axis::Y, 3, 3, Some(0));
    assert!(board.can_land(0, Layer::M2, Axis::Y, 3, 3, true));
}

#[test]
fn landing_turns_away_from_a_kept_node_on_either_side() {
    for side in [1, -1] {
        let mut board = empty_board();
        for layer in [Layer::M2, Layer::M3] {
            let index = board.index(layer, 4, 4);
            board.claim(index, Some(0));
        }
        board.set_cut(1, 4, 4, Some(0));

        // the node beside it is kept for net 1, whose y-landing there net 2 already rules out
        let kept = board.index(Layer::M2, 4 + side, 4);
        board.reserve(kept, 1);
        let above = board.index(Layer::M2, 4 + side, 5);
        board.claim(above, Some(2));

        finish::orient(&mut board, 0).unwrap();
        assert_eq!(board.landing(board.index(Layer::M2, 4, 4)), Some(Axis::Y));
        assert_eq!(board.landing(board.index(Layer::M3, 4, 4)), Some(Axis::X));
    }
}

#[test]
fn node_beside_another_nets_y_landing_is_refused() {
    let mut board = empty_board();
    land(&mut board, 0, Layer::M3, (3, 3), Axis::Y);
    assert!(!board.can_enter(1, Layer::M3, 3, 4));
    assert!(!board.can_enter(1, Layer::M3, 3, 2));
    assert!(board.can_enter(1, Layer::M3, 3, 5));
    assert!(board.can_enter(1, Layer::M3, 4, 3));
    assert!(board.can_enter(1, Layer::M3, 4, 4));
}

#[test]
fn l_shaped_cluster_of_three_nets_vias_routes_clean() {
    // vias forced at (5, 5), (6, 5) and (5, 6): every pin is one node on each layer
    let mut problem = empty(grid(12, 12));
    bar(&mut problem, "a", Layer::M1, (4, 5), X, 2);
    bar(&mut problem, "a", Layer::M2, (5, 3), Y, 3);
    bar(&mut problem, "b", Layer::M1, (6, 5), X, 2);
    bar(&mut problem, "b", Layer::M2, (6, 3), Y, 3);
    bar(&mut problem, "c", Layer::M1, (5, 6), Y, 2);
    bar(&mut problem, "c", Layer::M2, (5, 6), Y, 3);
    for (name, (i, j)) in [("a", (5, 5)), ("b", (6, 5)), ("c", (5, 6))] {
        add_net(&mut problem, name, vec![vec![node(Layer::M1, i, j)], vec![node(Layer::M2, i, j)]]);
    }

    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);

    let cuts: Vec<(&str, Rect)> = routed
        .shapes
        .iter()
        .filter(|s| s.layer == ShapeLayer::Via1)
        .map(|s| (s.net.as_str(), s.rect))
        .collect();
    let g = problem.grid;
    assert_eq!(
        cuts,
        vec![
            ("a", Rect::centred(g.x(5), g.y(5), 190, 190)),
            ("b", Rect::centred(g.x(6), g.y(5), 190, 190)),
            ("c", Rect::centred(g.x(5), g.y(6), 190, 190)),
        ]
    );

    // a and b sit on x-neighbours, so their Metal2 landings turn apart
    let landing = |net: &str| {
        routed
            .shapes
            .iter()
            .find(|s| s.net == net && s.layer == ShapeLayer::Metal2)
            .map(|s| (s.rect.width(), s.rect.height()))
            .unwrap()
    };
    assert_eq!(landing("a"), (290, 200));
    assert_eq!(landing("b"), (200, 290));
}

#[test]
fn node_under_a_pad_is_kept_for_the_pads_net() {
    // the pad on Metal3 has no way out but a via down at (6, 4), right on the straight
    // Metal2 path of the net routed before it
    let mut problem = empty(grid(14, 10));
    let g = problem.grid;
    let early0 = bar(&mut problem, "early", Layer::M2, (6, 0), Y, 3);
    let early1 = bar(&mut problem, "early", Layer::M2, (6, 7), Y, 3);
    let pad = Rect::centred(g.x(6), g.y(4), 390, 390);
    problem.fixed.push(Fixed { layer: ShapeLayer::Metal3, rect: pad, net: Some("pad".into()) });
    let far = bar(&mut problem, "pad", Layer::M3, (10, 8), X, 3);
    add_net(&mut problem, "early", vec![early0, early1]);
    add_net(&mut problem, "pad", vec![vec![node(Layer::M3, 6, 4)], far]);

    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);
    let over = routed.shapes.iter().any(|s| {
        s.net == "early" && s.layer == ShapeLayer::Metal2 && s.rect.contains_point(g.x(6), g.y(4))
    });
    assert!(!over);
}

// SAME-NET NEIGHBOURS

fn pad(problem: &mut Problem, net: &str, layer: Layer, (i, j): (i32, i32)) -> Vec<Node> {
    let size = if layer == Layer::M1 { 310 } else { 390 };
    let g = problem.grid;
    let rect = Rect::centred(g.x(i), g.y(j), size, size);
    problem.fixed.push(Fixed { layer: shape_layer(layer), rect, net: Some(net.to_string()) });
    vec![node(layer, i, j)]
}

fn fixture_faults(problem: &Problem) -> Vec<String> {
    check::check_items(&check::items(problem, &Routed::default()))
}

#[test]
fn same_net_pads_on_diagonal_metal3_neighbours_route_clean() {
    // 390 pads at (5, 5) and (6, 6) stand 90 and 30 apart, within the space of each other
    let mut problem = empty(grid(14, 12));
    let a = pad(&mut problem, "p", Layer::M3, (5, 5));
    let b = pad(&mut problem, "p", Layer::M3, (6, 6));
    add_net(&mut problem, "p", vec![a, b]);
    assert!(fixture_faults(&problem).iter().any(|e| e.starts_with("M3.b:")));

    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);
    let bridges: Vec<&Shape> = routed.shapes.iter().filter(|s| s.net == "p").collect();
    assert_eq!(bridges.len(), 1);
    assert_eq!(bridges[0].layer, ShapeLayer::Metal3);

    // a third terminal is reached from either pad
    let far = bar(&mut problem, "p", Layer::M3, (10, 2), X, 3);
    problem.nets[0].terminals.push(far);
    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);
    assert!(routed.lengths["p"] > 0);

    // and the other way round, on the anti-diagonal, with a net routed past them first
    let mut problem = empty(grid(14, 12));
    let a = pad(&mut problem, "p", Layer::M3, (5, 6));
    let b = pad(&mut problem, "p", Layer::M3, (6, 5));
    let far = bar(&mut problem, "p", Layer::M3, (1, 1), X, 3);
    let q0 = bar(&mut problem, "q", Layer::M3, (1, 9), X, 3);
    let q1 = bar(&mut problem, "q", Layer::M3, (10, 2), X, 3);
    add_net(&mut problem, "q", vec![q0, q1]);
    add_net(&mut problem, "p", vec![a, b, far]);
    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);
}

#[test]
fn fixed_pad_beside_own_fixed_wire_one_node_away_is_joined() {
    // a Metal1 pad 310 square at (6, 5) under the end of the net's wire on row 6,
    // 160 apart, and a third terminal
    let mut problem = empty(grid(14, 12));
    let under = pad(&mut problem, "n", Layer::M1, (6, 5));
    let wire = bar(&mut problem, "n", Layer::M1, (3, 6), X, 4);
    let far = bar(&mut problem, "n", Layer::M1, (9, 1), X, 3);
    add_net(&mut problem, "n", vec![wire, under, far]);
    let faults = fixture_faults(&problem);
    assert!(
        faults.iter().any(|e| e.starts_with("M1.b:") && e.contains("160.0 apart")),
        "{faults:?}"
    );

    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);
    let g = problem.grid;
    let gap = Rect::new(g.x(6) - 100, g.y(5) + 155, g.x(6) + 100, g.y(6) - 105);
    let filled = routed
        .shapes
        .iter()
        .any(|s| s.net == "n" && s.layer == ShapeLayer::Metal1 && s.rect.contains(&gap));
    assert!(filled);

    // with no third terminal the fixed metal alone joins the net
    problem.nets[0].terminals.pop();
    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);
    assert_eq!(routed.lengths["n"], 0);
}

#[test]
fn same_net_gap_that_cannot_be_bridged_is_refused() {
    // pads 100 apart on a run of 100 would leave a neck below the Metal2 width
    let mut problem = empty(grid(14, 12));
    let g = problem.grid;
    let (x, y) = (g.x(5), g.y(5));
    let a = Rect::new(x - 250, y - 100, x + 50, y + 200);
    let b = Rect::new(x - 50, y + 300, x + 250, y + 600);
    for rect in [a, b] {
        problem.fixed.push(Fixed { layer: ShapeLayer::Metal2, rect, net: Some("n".into()) });
    }
    add_net(&mut problem, "n", vec![vec![node(Layer::M2, 5, 5)], vec![node(Layer::M2, 5, 6)]]);
    refused(&problem, "cannot be bridged");
}

// MINIMUM AREA

#[test]
fn stacked_via_gets_a_metal2_piece_of_minimum_area() {
    let mut problem = empty(grid(12, 12));
    let bottom = bar(&mut problem, "s", Layer::M1, (5, 5), X, 2);
    let top = bar(&mut problem, "s", Layer::M3, (5, 5), X, 3);
    add_net(&mut problem, "s", vec![bottom, top]);

    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);
    let count = |layer| routed.shapes.iter().filter(|s| s.layer == layer).count();
    assert_eq!(count(ShapeLayer::Via1), 1);
    assert_eq!(count(ShapeLayer::Via2), 1);
    assert!(routed_area(&routed, "s", ShapeLayer::Metal2) >= rules::METAL2.area.value);
    assert!(routed.lengths["s"] > 0);
}

fn jog(block_x_landings: bool) -> Problem {
    let mut problem = empty(grid(12, 12));
    let g = problem.grid;
    let bottom = bar(&mut problem, "j", Layer::M1, (5, 5), X, 2);
    let top = bar(&mut problem, "j", Layer::M3, (5, 6), X, 3);
    add_net(&mut problem, "j", vec![bottom, top]);

    if block_x_landings {
        // 210 from a wire on columns 5 and 6, 165 from an x-landing there
        let (bottom, top) = (g.y(3), g.y(9));
        block(&mut problem, ShapeLayer::Metal2, Rect::new(g.x(5) - 510, bottom, g.x(5) - 310, top));
        block(&mut problem, ShapeLayer::Metal2, Rect::new(g.x(6) + 310, bottom, g.x(6) + 510, top));
    }
    problem
}

#[test]
fn one_node_metal2_jog_meets_area() {
    let problem = jog(false);
    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);

    assert_eq!(routed.lengths["j"], 420);
    assert!(routed_area(&routed, "j", ShapeLayer::Metal2) >= rules::METAL2.area.value);
}

#[test]
fn one_node_jog_on_y_landings_is_stretched_to_area() {
    let problem = jog(true);
    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);

    let metal2: Vec<&Shape> =
        routed.shapes.iter().filter(|s| s.layer == ShapeLayer::Metal2).collect();
    assert!(metal2.iter().all(|s| s.rect.width() == 200));
    assert!(routed.lengths["j"] >= 840);
    assert!(routed_area(&routed, "j", ShapeLayer::Metal2) >= rules::METAL2.area.value);
}

// POWER NETS

const WIDE: Power = Power { width: 480, cuts: 2 };

fn shapes_of<'a>(routed: &'a Routed, net: &str, layer: ShapeLayer) -> Vec<&'a Shape> {
    routed.shapes.iter().filter(|s| s.net == net && s.layer == layer).collect()
}

// A Metal1 bar low on the left and a Metal3 bar high on the right, so that the route
// takes both vias
fn climb(power: Option<Power>) -> Problem {
    let mut problem = empty(grid(24, 16));
    let low = bar(&mut problem, "p", Layer::M1, (3, 3), X, 3);
    let high = bar(&mut problem, "p", Layer::M3, (16, 11), X, 3);
    add_net(&mut problem, "p", vec![low, high]);
    problem.nets[0].power = power;
    problem
}

#[test]
fn power_net_draws_its_width_and_cut_arrays() {
    let problem = climb(Some(WIDE));
    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);

    for layer in [ShapeLayer::Metal1, ShapeLayer::Metal2, ShapeLayer::Metal3] {
        let metal = shapes_of(&routed, "p", layer);
        assert!(!metal.is_empty(), "{layer:?}");
        let narrowest = metal.iter().map(|s| s.rect.width().min(s.rect.height())).min();
        assert_eq!(narrowest, Some(480), "{layer:?}");
        for shape in metal {
            let centre_x = (shape.rect.x0 + shape.rect.x1) / 2 - problem.grid.x0;
            let centre_y = (shape.rect.y0 + shape.rect.y1) / 2 - problem.grid.y0;
            let on_track =
                |centre: i64, pitch: i64, size: i64| size % 2 == 0 && centre % pitch == 0;
            assert!(
                on_track(centre_x, 480, shape.rect.width())
                    || on_track(centre_y, 420, shape.rect.height()),
                "{shape:?}"
            );
        }
    }

    // two cuts a via, 220 apart in a row
    for layer in [ShapeLayer::Via1, ShapeLayer::Via2] {
        let mut cuts: Vec<Rect> = shapes_of(&routed, "p", layer).iter().map(|s| s.rect).collect();
        assert!(!cuts.is_empty() && cuts.len() % 2 == 0, "{layer:?} {cuts:?}");
        cuts.sort_by_key(|r| (r.y0, r.x0));
        for pair in cuts.chunks(2) {
            assert_eq!((pair[0].width(), pair[0].height()), (190, 190));
            assert_eq!(pair[1], pair[0].shift(410, 0));
        }
    }

    let rows = crate::wiring::rows(&routed.shapes);
    let drawn: Vec<String> = rows["p"].iter().map(|row| row.to_string()).collect();
    assert_eq!(
        drawn,
        ["Metal1 0.48 -", "Via1 - 2", "Metal2 0.48 -", "Via2 - 2", "Metal3 0.48 -"],
        "{drawn:?}"
    );
}

#[test]
fn plain_net_routes_the_same_without_a_power_line() {
    let plain = route(&climb(None)).unwrap();
    let rows = crate::wiring::rows(&plain.shapes);
    let drawn: Vec<String> = rows["p"].iter().map(|row| row.to_string()).collect();
    assert_eq!(drawn, ["Metal1 0.21 -", "Via1 - 1", "Metal2 0.20 -", "Via2 - 1", "Metal3 0.20 -"]);

    // a power net elsewhere leaves a plain net far from it as it was
    let mut both = climb(None);
    let q0 = bar(&mut both, "q", Layer::M3, (2, 14), X, 2);
    let q1 = bar(&mut both, "q", Layer::M3, (8, 14), X, 2);
    add_net(&mut both, "q", vec![q0, q1]);
    both.nets[1].power = Some(WIDE);
    let routed = route(&both).unwrap();
    assert_clean(&both, &routed);
    let p: Vec<&Shape> = routed.shapes.iter().filter(|s| s.net == "p").collect();
    assert_eq!(p, plain.shapes.iter().collect::<Vec<_>>());
}

#[test]
fn wide_power_wire_keeps_the_next_track_free_of_other_nets() {
    // q climbs from Metal2 bars on rows 4 to 6 and runs along row 4 on Metal3; then p wants
    // row 3 right beside it
    let mut problem = empty(grid(20, 12));
    let q0 = bar(&mut problem, "q", Layer::M2, (5, 4), Y, 3);
    let q1 = bar(&mut problem, "q", Layer::M2, (12, 4), Y, 3);
    let p0 = bar(&mut problem, "p", Layer::M3, (1, 3), X, 2);
    let p1 = bar(&mut problem, "p", Layer::M3, (16, 3), X, 2);
    add_net(&mut problem, "q", vec![q0, q1]);
    add_net(&mut problem, "p", vec![p0, p1]);

    let closest = |routed: &Routed| {
        let p = shapes_of(routed, "p", ShapeLayer::Metal3);
        let q = shapes_of(routed, "q", ShapeLayer::Metal3);
        let gaps = p.iter().flat_map(|a| q.iter().map(|b| rules::gap_squared(&a.rect, &b.rect)));
        (gaps.min().unwrap() as f64).sqrt()
    };

    let plain = route(&problem).unwrap();
    assert_clean(&problem, &plain);
    assert_eq!(plain.lengths["p"], 14 * 480);
    assert_eq!(closest(&plain), 220.0);

    problem.nets[1].power = Some(WIDE);
    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);
    assert_eq!(crate::wiring::rows(&routed.shapes)["q"], crate::wiring::rows(&plain.shapes)["q"]);
    assert!(routed.lengths["p"] > 14 * 480);
    assert!(closest(&routed) >= 240.0, "{}", closest(&routed));
}

#[test]
fn garbled_power_is_refused() {
    for (power, why) in [
        (Power { width: 190, cuts: 2 }, "below the 200 nm minimum"),
        (Power { width: 485, cuts: 2 }, "not a multiple of 10 nm"),
        (Power { width: 480, cuts: 0 }, "outside 1 to 24"),
        (Power { width: 480, cuts: 25 }, "outside 1 to 24"),
    ] {
        refused(&climb(Some(power)), why);
    }
    let mut off_grid = climb(Some(WIDE));
    off_grid.grid.x0 = 2;
    off_grid.window = open_window(&off_grid.grid);
    refused(&off_grid, "off the 5 nm grid");
}

// MATCHED GROUPS

// p runs two pitches and q one, on a grid 500 wide, in a window two rows high
fn pair(tolerance: i64, order: [&str; 2]) -> Problem {
    let mut problem = empty(Grid { x0: 0, y0: 0, px: 500, py: 420, ni: 10, nj: 6 });
    let g = problem.grid;
    problem.window = Rect::new(g.x(0) - 100, g.y(2) - 100, g.x(9) + 100, g.y(3) + 100);
    let p0 = bar(&mut problem, "p", Layer::M3, (0, 2), X, 3);
    let p1 = bar(&mut problem, "p", Layer::M3, (4, 2), X, 3);
    let q0 = bar(&mut problem, "q", Layer::M3, (0, 3), X, 3);
    let q1 = bar(&mut problem, "q", Layer::M3, (3, 3), X, 3);
    add_net(&mut problem, "p", vec![p0, p1]);
    add_net(&mut problem, "q", vec![q0, q1]);
    problem.groups.push(MatchGroup {
        name: "base".into(),
        nets: order.iter().map(|n| n.to_string()).collect(),
        tolerance,
    });
    problem
}

#[test]
fn group_ending_exactly_at_its_tolerance_passes() {
    for order in [["p", "q"], ["q", "p"]] {
        let problem = pair(500, order);
        let routed = route(&problem).unwrap();
        assert_clean(&problem, &routed);
        assert_eq!(routed.lengths["p"], 1000);
        assert_eq!(routed.lengths["q"], 500);
        assert_eq!(routed.spreads["base"], 500);
    }
}

#[test]
fn group_one_nm_past_its_tolerance_fails_without_room_to_meander() {
    for order in [["p", "q"], ["q", "p"]] {
        let problem = pair(499, order);
        let failure = route(&problem).unwrap_err();
        assert_eq!(failure, RouteError::Unmatched { group: "base".into(), spread: 500 });
    }
}

fn uneven(order: [&str; 2]) -> Problem {
    let mut problem = empty(grid(16, 12));
    let p0 = bar(&mut problem, "p", Layer::M3, (0, 2), X, 3);
    let p1 = bar(&mut problem, "p", Layer::M3, (9, 2), X, 3);
    let q0 = bar(&mut problem, "q", Layer::M3, (0, 6), X, 3);
    let q1 = bar(&mut problem, "q", Layer::M3, (4, 6), X, 3);
    add_net(&mut problem, "p", vec![p0, p1]);
    add_net(&mut problem, "q", vec![q0, q1]);
    problem.groups.push(MatchGroup {
        name: "base".into(),
        nets: order.iter().map(|n| n.to_string()).collect(),
        tolerance: 500,
    });
    problem
}

#[test]
fn meander_brings_the_shorter_net_within_tolerance() {
    let mut results = Vec::new();
    for order in [["p", "q"], ["q", "p"]] {
        let problem = uneven(order);
        let routed = route(&problem).unwrap();
        assert_clean(&problem, &routed);
        assert_eq!(routed.lengths["p"], 7 * 480);
        assert!(routed.lengths["q"] > 2 * 480);
        assert!(routed.spreads["base"] <= 500);
        assert_eq!(routed.spreads["base"], (routed.lengths["p"] - routed.lengths["q"]).abs());
        results.push(routed.shapes);
    }
    assert_eq!(results[0], results[1]);
}

// TARGET LENGTHS

// q runs two pitches between its bars in an open grid
fn single(target: i64, tolerance: i64) -> Problem {
    let mut problem = empty(grid(16, 12));
    let q0 = bar(&mut problem, "q", Layer::M3, (0, 6), X, 3);
    let q1 = bar(&mut problem, "q", Layer::M3, (4, 6), X, 3);
    add_net(&mut problem, "q", vec![q0, q1]);
    problem.targets.push(TargetLength { net: "q".into(), target, tolerance });
    problem
}

fn off_target(problem: &Problem) -> i64 {
    match route(problem) {
        Err(RouteError::OffTarget { net, length, .. }) => {
            assert_eq!(net, "q");
            length
        }
        other => panic!("expected q off its target, got {other:?}"),
    }
}

#[test]
fn meanders_bring_a_net_within_tolerance_of_its_target() {
    let mut natural = single(960, 0);
    natural.targets.clear();
    assert_eq!(route(&natural).unwrap().lengths["q"], 960);

    // one meander across the row; one across the row and one across a leg of it; any
    for target in [3_480, 2_760, 6_000, 9_500] {
        let problem = single(target, 250);
        let routed = route(&problem).unwrap();
        assert_clean(&problem, &routed);
        let length = routed.lengths["q"];
        assert!((length - target).abs() <= 250, "{target}: {length}");
    }
}

// q runs three pitches up a column
fn column(short: i64) -> Problem {
    let mut problem = empty(grid(16, 12));
    let q0 = bar(&mut problem, "q", Layer::M2, (2, 0), Y, 2);
    let q1 = bar(&mut problem, "q", Layer::M2, (2, 4), Y, 2);
    add_net(&mut problem, "q", vec![q0, q1]);
    problem.targets.push(TargetLength { net: "q".into(), target: 3 * 420 + short, tolerance: 250 });
    problem
}

#[test]
fn meander_that_leaves_no_room_for_the_rest_is_taken_back() {
    // 2.4 um short: one meander of 0.96 um across the column, then 1.44 um in meanders
    // of 0.84 um, which cannot all be drawn after the first place tried for the first
    let problem = column(2_400);
    let routed = route(&problem).unwrap();
    assert_clean(&problem, &routed);
    let length = routed.lengths["q"];
    assert!((length - (3 * 420 + 2_400)).abs() <= 250, "{length}");
}

#[test]
fn net_ending_at_the_edge_of_its_window_passes_and_one_nm_past_fails() {
    assert_eq!(route(&single(710, 250)).unwrap().lengths["q"], 960);
    assert_eq!(route(&single(1_210, 250)).unwrap().lengths["q"], 960);
    assert_eq!(off_target(&single(709, 250)), 960);
}

#[test]
fn shortfall_that_no_meander_can_make_fails() {
    // 1.3 um lies between one meander of 0.96 um and two of 0.84 um
    assert_eq!(off_target(&single(960 + 1_300, 250)), 960);
    let message = route(&single(960 + 1_300, 250)).unwrap_err().to_string();
    assert_eq!(message, "net q ends 960 nm long, not within 250 nm of its 2260 nm target");

    // 3.04 um short needs three meanders of 0.96 um, across columns, and q has no wire
    // along a column to start them from
    assert_eq!(off_target(&single(4_000, 250)), 960);
}

#[test]
fn target_length_without_room_to_meander_fails() {
    let mut problem = single(6_000, 250);
    let g = problem.grid;
    problem.window = Rect::new(g.x(0) - 100, g.y(6) - 100, g.x(15) + 100, g.y(6) + 100);
    assert_eq!(off_target(&problem), 960);
}

#[test]
fn garbled_target_length_is_refused() {
    let mut stranger = single(4_000, 250);
    stranger.targets[0].net = "z".into();
    refused(&stranger, "names z, which is not routed");

    let mut twice = single(4_000, 250);
    twice.targets.push(twice.targets[0].clone());
    refused(&twice, "two target lengths");

    for (target, tolerance) in [(0, 0), (4_000, -1), (250, 250)] {
        refused(&single(target, tolerance), "cannot be held");
    }

    let mut grouped = uneven(["p", "q"]);
    grouped.targets.push(TargetLength { net: "q".into(), target: 4_000, tolerance: 250 });
    refused(&grouped, "in matched group base");
}

// DETERMINISM

#[test]
fn same_problem_routes_identically() {
    let problem = slice(48, 26, 8, 7);
    let first = route(&problem).unwrap();
    let second = route(&problem).unwrap();
    assert_eq!(first.shapes, second.shapes);
    assert_eq!(first.lengths, second.lengths);
    assert_clean(&problem, &first);
}

// GARBLED INPUT

fn simple() -> Problem {
    let mut problem = empty(grid(12, 12));
    let a0 = bar(&mut problem, "a", Layer::M2, (2, 1), Y, 3);
    let a1 = bar(&mut problem, "a", Layer::M2, (8, 6), Y, 3);
    add_net(&mut problem, "a", vec![a0, a1]);
    problem
}

fn refused(problem: &Problem, why: &str) {
    match route(problem) {
        Err(RouteError::BadInput(text)) => assert!(text.contains(why), "{text}"),
        other => panic!("expected bad input about {why}, got {other:?}"),
    }
}

#[test]
fn garbled_input_is_refused() {
    assert!(route(&simple()).is_ok());

    let mut off_shape = simple();
    off_shape.nets[0].terminals[1][0].i += 1;
    refused(&off_shape, "off the net's fixed shapes");

    let mut outside = simple();
    outside.nets[0].terminals[0][0].i = 12;
    refused(&outside, "outside the 12 x 12 grid");

    let mut negative = simple();
    negative.nets[0].terminals[0][0].j = -1;
    refused(&negative, "outside the 12 x 12 grid");

    let mut bare = simple();
    bare.nets[0].terminals.clear();
    refused(&bare, "has no terminals");

    let mut hollow = simple();
    hollow.nets[0].terminals[1].clear();
    refused(&hollow, "has no nodes");

    let mut twice = simple();
    let copy = twice.nets[0].clone();
    twice.nets.push(copy);
    refused(&twice, "listed twice");

    let mut stranger = simple();
    stranger.groups.push(MatchGroup {
        name: "g".into(),
        nets: vec!["a".into(), "z".into()],
        tolerance: 500,
    });
    refused(&stranger, "names z");

    let mut inverted = simple();
    inverted.fixed.push(Fixed {
        layer: ShapeLayer::Metal1,
        rect: Rect { x0: 500, y0: 0, x1: 100, y1: 300 },
        net: None,
    });
    refused(&inverted, "empty or inverted");

    let mut shut = simple();
    let g = shut.grid;
    shut.window = Rect::new(g.x(3), g.y(0), g.x(11), g.y(11));
    refused(&shut, "outside the window");

    let mut flat = simple();
    flat.grid.px = 0;
    refused(&flat, "has no nodes");

    let mut huge = simple();
    huge.grid.ni = 100_000;
    huge.grid.nj = 100;
    refused(&huge, "nodes a layer");
}

// PRODUCT SIZE

struct Sequence(u64);

impl Sequence {
    fn next(&mut self, below: usize) -> usize {
        self.0 = self.0.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
        ((self.0 >> 33) % below as u64) as usize
    }
}

// Rails, then a lattice of access cells and blocked device cells
fn slice(columns: i32, rows: i32, signals: usize, seed: u64) -> Problem {
    let g = grid(columns, rows);
    let mut problem = empty(g);
    problem.window =
        Rect::new(g.x(1) - 240, g.y(0) - 300, g.x(columns - 2) + 240, g.y(rows - 1) + 300);

    // rails
    let mut names: Vec<String> = vec!["vss".into(), "vdd".into()];
    names.extend((0..signals).map(|k| match k {
        0 => "bu".to_string(),
        1 => "bd".to_string(),
        _ => format!("s{k}"),
    }));
    let mut terminals: Vec<Vec<Vec<Node>>> = vec![Vec::new(); names.len()];
    for (k, row) in [(0, 0), (1, rows - 1)] {
        let (y, left, right) = (g.y(row), g.x(0) - 240, g.x(columns - 1) + 240);
        problem.fixed.push(Fixed {
            layer: ShapeLayer::Metal1,
            rect: Rect::new(left, y - 240, right, y + 240),
            net: Some(names[k].clone()),
        });
        terminals[k].push((1..columns - 1).map(|i| node(Layer::M1, i, row)).collect());
    }

    // device cells
    let mut cells: Vec<(i32, i32)> = Vec::new();
    for r in 0..=(rows - 10) / 4 {
        for c in 0..=(columns - 6) / 4 {
            cells.push((4 * c + 2, 4 * r + 2));
        }
    }
    let mut order = Sequence(seed);
    for k in (1..cells.len()).rev() {
        let other = order.next(k + 1);
        cells.swap(k, other);
    }

    // three access cells a net
    let mut owner_of_cell = vec![None; cells.len()];
    for k in 0..names.len() {
        for pin in 0..3 {
            owner_of_cell[3 * k + pin] = Some(k);
        }
    }

    for (cell, &(i, j)) in cells.iter().enumerate() {
        let m1 =
            |row: i32| Rect::new(g.x(i) - 105, g.y(row) - 105, g.x(i + 1) + 105, g.y(row) + 105);
        match owner_of_cell[cell] {
            Some(k) => {
                let net = Some(names[k].clone());
                let pin = Rect::new(g.x(i) - 145, g.y(j) - 105, g.x(i + 1) + 105, g.y(j) + 105);
                let cut = Rect::centred(g.x(i), g.y(j), 190, 190);
                let access = Rect::new(g.x(i) - 100, g.y(j) - 145, g.x(i) + 100, g.y(j + 2) + 100);
                problem.fixed.push(Fixed {
                    layer: ShapeLayer::Metal1,
                    rect: pin,
                    net: net.clone(),
                });
                problem.fixed.push(Fixed { layer: ShapeLayer::Via1, rect: cut, net: net.clone() });
                problem.fixed.push(Fixed {
                    layer: ShapeLayer::Metal2,
                    rect: access,
                    net: net.clone(),
                });
                block(&mut problem, ShapeLayer::Metal1, m1(j + 2));
                terminals[k].push((0..3).map(|d| node(Layer::M2, i, j + d)).collect());
            }
            None => {
                for row in j..j + 3 {
                    block(&mut problem, ShapeLayer::Metal1, m1(row));
                }
                if cell % 3 == 0 {
                    let over = Rect::new(
                        g.x(i + 1) - 100,
                        g.y(j) - 100,
                        g.x(i + 1) + 100,
                        g.y(j + 2) + 100,
                    );
                    block(&mut problem, ShapeLayer::Metal2, over);
                }
                if cell % 5 == 1 {
                    let over = Rect::new(
                        g.x(i) - 100,
                        g.y(j + 1) - 100,
                        g.x(i + 1) + 150,
                        g.y(j + 1) + 100,
                    );
                    block(&mut problem, ShapeLayer::Metal3, over);
                }
            }
        }
    }

    for (k, name) in names.iter().enumerate() {
        add_net(&mut problem, name, terminals[k].clone());
    }
    problem.groups.push(MatchGroup {
        name: "base".into(),
        nets: vec!["bu".into(), "bd".into()],
        tolerance: 500,
    });
    problem
}

#[test]
fn product_sized_slice_routes_clean() {
    let problem = slice(170, 54, 28, 1);
    assert_eq!(problem.nets.len(), 30);

    let start = Instant::now();
    let routed = route(&problem).unwrap();
    let took = start.elapsed();
    println!(
        "{} x {} x 3 grid, {} nets, {} fixed shapes: routed in {:.2} s, {} shapes",
        problem.grid.ni,
        problem.grid.nj,
        problem.nets.len(),
        problem.fixed.len(),
        took.as_secs_f64(),
        routed.shapes.len()
    );
    assert_clean(&problem, &routed);
    assert!(routed.spreads["base"] <= 500);
}

// MIXED PINS

// Rails with stacks, random pads and pin bars, blocks
fn mixed(columns: i32, rows: i32, nets: usize, seed: u64) -> Problem {
    let g = grid(columns, rows);
    let mut problem = empty(g);
    problem.window = Rect::new(1000, g.y(0) - 300, g.x(columns - 1) - 1000, g.y(rows - 1) + 300);
    let mut random = Sequence(seed);
    let names: Vec<String> = (0..nets + 2)
        .map(|k| match k {
            0 => "vss".to_string(),
            1 => "vdd".to_string(),
            _ => format!("n{k}"),
        })
        .collect();
    let mut terminals: Vec<Vec<Vec<Node>>> = vec![Vec::new(); names.len()];
    let apart = |problem: &Problem, rect: &Rect, layer: Option<ShapeLayer>| {
        problem
            .fixed
            .iter()
            .filter(|f| layer.map_or(true, |l| f.layer == l || f.net.is_some()))
            .all(|f| rules::gap_squared(&f.rect, rect) >= 250 * 250)
    };

    // rails
    for (k, row) in [(0, 0), (1, rows - 1)] {
        let y = g.y(row);
        let rail = Rect::new(problem.window.x0, y - 525, problem.window.x1, y + 525);
        let net = Some(names[k].clone());
        problem.fixed.push(Fixed { layer: ShapeLayer::Metal1, rect: rail, net: net.clone() });
        let mut nodes = Vec::new();
        for j in (row - 1).max(0)..=(row + 1).min(rows - 1) {
            for i in 0..columns {
                if g.x(i) - 145 >= rail.x0 && g.x(i) + 145 <= rail.x1 {
                    nodes.push(node(Layer::M1, i, j));
                }
            }
        }
        for stack in 0..3 {
            let i = 4 + stack * (columns - 8) / 3;
            for layer in [ShapeLayer::Via1, ShapeLayer::Via2] {
                let rect = Rect::centred(g.x(i), y, 190, 190);
                problem.fixed.push(Fixed { layer, rect, net: net.clone() });
            }
            for layer in [ShapeLayer::Metal2, ShapeLayer::Metal3] {
                let rect = Rect::centred(g.x(i), y, 500, 300);
                problem.fixed.push(Fixed { layer, rect, net: net.clone() });
            }
            nodes.push(node(Layer::M2, i, row));
            nodes.push(node(Layer::M3, i, row));
        }
        terminals[k].push(nodes);
    }

    // pins, three a net
    let wanted = 3 * names.len();
    let mut placed = 0;
    for _ in 0..20_000 {
        if placed == wanted {
            break;
        }
        let k = placed % names.len();
        let i = 3 + random.next((columns - 6) as usize) as i32;
        let j = 3 + random.next((rows - 6) as usize) as i32;
        let (x, y) = (g.x(i), g.y(j));
        let (layer, rect, nodes) = match random.next(5) {
            0 => {
                let layer = [Layer::M1, Layer::M2, Layer::M3][random.next(3)];
                let size = if layer == Layer::M1 { 310 } else { 390 };
                (layer, Rect::centred(x, y, size, size), vec![node(layer, i, j)])
            }
            1 => (
                Layer::M2,
                Rect::new(x - 145, y - 100, x + 145, g.y(j + 1) + 100),
                vec![node(Layer::M2, i, j), node(Layer::M2, i, j + 1)],
            ),
            2 => (
                Layer::M3,
                Rect::new(x - 100, y - 145, g.x(i + 1) + 100, y + 145),
                vec![node(Layer::M3, i, j), node(Layer::M3, i + 1, j)],
            ),
            3 => (
                Layer::M1,
                Rect::new(x - 145, y - 105, g.x(i + 1) + 145, y + 105),
                vec![node(Layer::M1, i, j), node(Layer::M1, i + 1, j)],
            ),
            _ => (
                Layer::M2,
                Rect::new(x - 100, y - 145, x + 100, g.y(j + 2) + 145),
                (0..3).map(|d| node(Layer::M2, i, j + d)).collect(),
            ),
        };
        if !problem.window.contains(&rect) || !apart(&problem, &rect, None) {
            continue;
        }
        let net = Some(names[k].clone());
        problem.fixed.push(Fixed { layer: shape_layer(layer), rect, net });
        terminals[k].push(nodes);
        placed += 1;
    }

    // blocks
    for _ in 0..columns * rows / 6 {
        let i = 2 + random.next((columns - 4) as usize) as i32;
        let j = 2 + random.next((rows - 4) as usize) as i32;
        let layer =
            [ShapeLayer::Metal1, ShapeLayer::Metal1, ShapeLayer::Metal2, ShapeLayer::Metal3]
                [random.next(4)];
        let shift = [-130, 0, 170, 240][random.next(4)];
        let rect =
            Rect::new(g.x(i) + shift - 100, g.y(j) - 110, g.x(i + 1) + shift + 100, g.y(j) + 110);
        if apart(&problem, &rect, Some(layer)) {
            block(&mut problem, layer, rect);
        }
    }

    for (k, name) in names.iter().enumerate() {
        if !terminals[k].is_empty() {
            add_net(&mut problem, name, terminals[k].clone());
        }
    }
    problem.groups.push(MatchGroup {
        name: "base".into(),
        nets: vec!["n2".into(), "n3".into()],
        tolerance: 500,
    });
    problem
}

#[test]
fn mixed_pins_route_clean_or_name_what_failed() {
    let mut routed_clean = 0;
    for seed in 1..=12 {
        let problem = mixed(60, 30, 8 + seed as usize % 6, seed);
        let fixture = check::check_items(&check::items(&problem, &Routed::default()));
        assert!(fixture.is_empty(), "seed {seed}: {fixture:?}");

        match route(&problem) {
            Ok(routed) => {
                assert_clean(&problem, &routed);
                routed_clean += 1;
            }
            Err(RouteError::Unroutable { net }) => {
                assert!(problem.nets.iter().any(|n| n.name == net));
            }
            Err(RouteError::Unmatched { group, spread }) => {
                assert_eq!(group, "base");
                assert!(spread > 500);
            }
            Err(other) => panic!("seed {seed}: {other}"),
        }
    }
    assert!(routed_clean >= 10, "only {routed_clean} of 12 routed");
}

