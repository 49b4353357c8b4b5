use crate::geom::Rect;

use super::{Grid, Layer, ShapeLayer};

// RULE TABLE
// Lengths in nm, areas in nm²

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rule {
    pub name: &'static str,
    pub value: i64,
}

// Space next to wide lines
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct WideSpace {
    pub name: &'static str,
    pub width_over: i64,
    pub run_over: i64,
    pub space: i64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct MetalRules {
    pub width: Rule,
    pub space: Rule,
    pub wide: WideSpace,
    pub area: Rule,
}

// Via enclosure by one metal
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Enclosure {
    pub side: Rule,
    pub endcap: Rule,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct ViaRules {
    pub size: Rule,
    pub space: Rule,
    pub below: Enclosure,
    pub above: Enclosure,
}

pub const METAL1: MetalRules = MetalRules {
    width: Rule { name: "M1.a", value: 160 },
    space: Rule { name: "M1.b", value: 180 },
    wide: WideSpace { name: "M1.e", width_over: 300, run_over: 1000, space: 220 },
    area: Rule { name: "M1.d", value: 90_000 },
};

pub const METAL2: MetalRules = MetalRules {
    width: Rule { name: "M2.a", value: 200 },
    space: Rule { name: "M2.b", value: 210 },
    wide: WideSpace { name: "M2.e", width_over: 390, run_over: 1000, space: 240 },
    area: Rule { name: "M2.d", value: 144_000 },
};

pub const METAL3: MetalRules = MetalRules {
    width: Rule { name: "M3.a", value: 200 },
    space: Rule { name: "M3.b", value: 210 },
    wide: WideSpace { name: "M3.e", width_over: 390, run_over: 1000, space: 240 },
    area: Rule { name: "M3.d", value: 144_000 },
};

pub const VIA1: ViaRules = ViaRules {
    size: Rule { name: "V1.a", value: 190 },
    space: Rule { name: "V1.b", value: 220 },
    below: Enclosure {
        side: Rule { name: "V1.c", value: 10 },
        endcap: Rule { name: "V1.c1", value: 50 },
    },
    above: Enclosure {
        side: Rule { name: "M2.c", value: 5 },
        endcap: Rule { name: "M2.c1", value: 50 },
    },
};

pub const VIA2: ViaRules = ViaRules {
    size: Rule { name: "V2.a", value: 190 },
    space: Rule { name: "V2.b", value: 220 },
    below: Enclosure {
        side: Rule { name: "V2.c", value: 5 },
        endcap: Rule { name: "V2.c1", value: 50 },
    },
    above: Enclosure {
        side: Rule { name: "M3.c", value: 5 },
        endcap: Rule { name: "M3.c1", value: 50 },
    },
};

pub fn metal(layer: Layer) -> &'static MetalRules {
    match layer {
        Layer::M1 => &METAL1,
        Layer::M2 => &METAL2,
        Layer::M3 => &METAL3,
    }
}

pub fn via_below(layer: Layer) -> Option<&'static ViaRules> {
    match layer {
        Layer::M1 => None,
        Layer::M2 => Some(&VIA1),
        Layer::M3 => Some(&VIA2),
    }
}

pub fn via_above(layer: Layer) -> Option<&'static ViaRules> {
    match layer {
        Layer::M1 => Some(&VIA1),
        Layer::M2 => Some(&VIA2),
        Layer::M3 => None,
    }
}

// Via rules and the metals below and above
pub fn via(layer: ShapeLayer) -> Option<(&'static ViaRules, Layer, Layer)> {
    match layer {
        ShapeLayer::Via1 => Some((&VIA1, Layer::M1, Layer::M2)),
        ShapeLayer::Via2 => Some((&VIA2, Layer::M2, Layer::M3)),
        _ => None,
    }
}

pub fn metal_of(layer: ShapeLayer) -> Option<Layer> {
    match layer {
        ShapeLayer::Metal1 => Some(Layer::M1),
        ShapeLayer::Metal2 => Some(Layer::M2),
        ShapeLayer::Metal3 => Some(Layer::M3),
        _ => None,
    }
}

pub fn shape_layer(layer: Layer) -> ShapeLayer {
    match layer {
        Layer::M1 => ShapeLayer::Metal1,
        Layer::M2 => ShapeLayer::Metal2,
        Layer::M3 => ShapeLayer::Metal3,
    }
}

// Wide fixed lines get the wide space whatever the run, since the run of merged routed
// wire beside them is not known footprint by footprint.
pub fn space_to(layer: ShapeLayer, other: &Rect) -> i64 {
    if let Some(metal) = metal_of(layer).map(metal) {
        let narrow = other.width().min(other.height());
        let long = other.width().max(other.height());
        if narrow > metal.wide.width_over && long > metal.wide.run_over {
            return metal.wide.space;
        }
        return metal.space.value;
    }
    via(layer).map(|(rules, _, _)| rules.space.value).unwrap_or(0)
}

// DRAWN SIZES

// A wire is as wide as the short side of a via landing, so a landing on a wire keeps its
// side enclosure; the long side of the landing gives the endcap enclosure.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Drawn {
    pub wire: i64,
    pub landing: i64,
}

pub fn drawn(layer: Layer) -> Drawn {
    let rules = metal(layer);
    let mut wire = rules.width.value;
    let mut landing = rules.width.value;

    let below = via_below(layer).map(|v| (v.size.value, v.above));
    let above = via_above(layer).map(|v| (v.size.value, v.below));
    for (size, enclosure) in below.into_iter().chain(above) {
        wire = wire.max(size + 2 * enclosure.side.value);
        landing = landing.max(size + 2 * enclosure.endcap.value);
    }
    Drawn { wire, landing }
}

// NET CLASSES
// A power net draws its wires at its own width and each of its vias as an array of cuts;
// every other net is plain and keeps the drawn sizes above.

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Power {
    pub width: i64,
    pub cuts: usize,
}

// An array never has more than three rows, so the wider V1.b1 and V2.b1 space, which
// applies only past three rows and three columns, never does
pub const MAX_CUTS: usize = 24;
const MAX_ARRAY_ROWS: usize = 3;

pub const MANUFACTURING_GRID: i64 = 5;

// A wire centred on its track keeps both edges on the manufacturing grid
pub const POWER_WIDTH_STEP: i64 = 2 * MANUFACTURING_GRID;

// The same width is drawn on all three metals, so it must meet the widest minimum
pub fn power_width_minimum() -> i64 {
    [METAL1, METAL2, METAL3].iter().map(|rules| rules.width.value).max().unwrap_or(0)
}

pub fn check_power(power: &Power) -> Result<(), String> {
    let minimum = power_width_minimum();
    if power.width < minimum {
        return Err(format!(
            "width {} nm is below the {minimum} nm minimum of the routed metals",
            power.width
        ));
    }
    if power.width % POWER_WIDTH_STEP != 0 {
        return Err(format!(
            "width {} nm is not a multiple of {POWER_WIDTH_STEP} nm, which a wire centred on \
             its track needs to keep its edges on the {MANUFACTURING_GRID} nm grid",
            power.width
        ));
    }
    if power.cuts == 0 || power.cuts > MAX_CUTS {
        return Err(format!("{} cuts a via is outside 1 to {MAX_CUTS}", power.cuts));
    }
    Ok(())
}

// Columns and rows of a cut array, filled row by row from the bottom left: square up
// to nine cuts, then three rows of more columns
pub fn array_shape(cuts: usize) -> (usize, usize) {
    let cuts = cuts.max(1);
    let columns = match (1..=cuts).find(|c| c * c >= cuts).unwrap_or(1) {
        square if square <= MAX_ARRAY_ROWS => square,
        _ => cuts.div_ceil(MAX_ARRAY_ROWS),
    };
    (columns, cuts.div_ceil(columns))
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Class {
    Plain,
    Power(Power),
}

impl Class {
    pub fn wire(self, layer: Layer) -> i64 {
        let plain = drawn(layer).wire;
        match self {
            Class::Plain => plain,
            Class::Power(power) => power.width.max(plain),
        }
    }

    fn cut_count(self) -> usize {
        match self {
            Class::Plain => 1,
            Class::Power(power) => power.cuts,
        }
    }

    // Bounding box of one via's cuts, x and y
    pub fn cut_extent(self, rules: &ViaRules) -> (i64, i64) {
        let (columns, rows) = array_shape(self.cut_count());
        let span =
            |count: usize| count as i64 * rules.size.value + (count as i64 - 1) * rules.space.value;
        (span(columns), span(rows))
    }

    // Cuts of one via centred on (x, y)
    pub fn cuts(self, layer: ShapeLayer, x: i64, y: i64) -> Vec<Rect> {
        let Some((rules, _, _)) = via(layer) else {
            return Vec::new();
        };
        let (width, height) = self.cut_extent(rules);
        let (columns, _) = array_shape(self.cut_count());
        let (size, pitch) = (rules.size.value, rules.size.value + rules.space.value);
        let (left, bottom) = (x - width / 2, y - height / 2);
        (0..self.cut_count())
            .map(|k| {
                let (column, row) = ((k % columns) as i64, (k / columns) as i64);
                let (x0, y0) = (left + column * pitch, bottom + row * pitch);
                Rect::new(x0, y0, x0 + size, y0 + size)
            })
            .collect()
    }

    // Landing size along x and y. A power landing holds its arrays with the endcap
    // enclosure on every side, so it serves either orientation.
    fn landing(self, layer: Layer, footprint: Footprint) -> (i64, i64) {
        let size = drawn(layer);
        match (self, footprint) {
            (Class::Plain, Footprint::LandingY) => (size.wire, size.landing),
            (Class::Plain, _) => (size.landing, size.wire),
            (Class::Power(_), _) => {
                let wire = self.wire(layer);
                let (mut width, mut height) = (wire, wire);
                let below = via_below(layer).map(|v| (v, v.above));
                let above = via_above(layer).map(|v| (v, v.below));
                for (rules, enclosure) in below.into_iter().chain(above) {
                    let margin = enclosure.side.value.max(enclosure.endcap.value);
                    let (x, y) = self.cut_extent(rules);
                    width = width.max(x + 2 * margin);
                    height = height.max(y + 2 * margin);
                }
                (width, height)
            }
        }
    }

    // Largest footprint side on a layer
    fn extent(self, layer: ShapeLayer) -> i64 {
        match metal_of(layer) {
            Some(metal) => {
                let (width, height) = self.landing(metal, Footprint::LandingX);
                width.max(height)
            }
            None => {
                let (width, height) =
                    via(layer).map_or((0, 0), |(rules, _, _)| self.cut_extent(rules));
                width.max(height)
            }
        }
    }

    // Space that the class's shapes keep to anything. Power shapes wider than the wide
    // limit keep the wide space whatever the run beside them.
    pub fn space(self, layer: ShapeLayer) -> i64 {
        match metal_of(layer) {
            Some(metal_layer) => {
                let rules = metal(metal_layer);
                if self.wire(metal_layer) > rules.wide.width_over {
                    rules.wide.space
                } else {
                    rules.space.value
                }
            }
            None => routed_space(layer),
        }
    }

    pub fn rect(
        self,
        grid: &Grid,
        layer: ShapeLayer,
        footprint: Footprint,
        i: i32,
        j: i32,
    ) -> Rect {
        let (x, y) = (grid.x(i), grid.y(j));
        if footprint == Footprint::Cut {
            let (width, height) = via(layer).map_or((0, 0), |(rules, _, _)| self.cut_extent(rules));
            return Rect::centred(x, y, width, height);
        }

        let metal = metal_of(layer).expect("metal footprint on a via layer");
        let wire = self.wire(metal);
        let half = wire / 2;
        match footprint {
            Footprint::Node => Rect::centred(x, y, wire, wire),
            Footprint::LandingX | Footprint::LandingY => {
                let (width, height) = self.landing(metal, footprint);
                Rect::centred(x, y, width, height)
            }
            Footprint::WireX => Rect::new(x - half, y - half, grid.x(i + 1) + half, y + half),
            Footprint::WireY => Rect::new(x - half, y - half, x + half, grid.y(j + 1) + half),
            Footprint::Cut => unreachable!(),
        }
    }
}

// FOOTPRINTS

// Wire end or bend, via landing, wire to the next node, via cut
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Footprint {
    Node,
    LandingX,
    LandingY,
    WireX,
    WireY,
    Cut,
}

pub const FOOTPRINT_KINDS: usize = 6;

pub const METAL_FOOTPRINTS: [Footprint; 5] =
    [Footprint::Node, Footprint::LandingX, Footprint::LandingY, Footprint::WireX, Footprint::WireY];

pub const SHAPE_LAYERS: [ShapeLayer; 5] = [
    ShapeLayer::Metal1,
    ShapeLayer::Metal2,
    ShapeLayer::Metal3,
    ShapeLayer::Via1,
    ShapeLayer::Via2,
];

pub fn footprints(layer: ShapeLayer) -> &'static [Footprint] {
    if metal_of(layer).is_some() {
        &METAL_FOOTPRINTS
    } else {
        &[Footprint::Cut]
    }
}

pub fn layer_index(layer: ShapeLayer) -> usize {
    match layer {
        ShapeLayer::Metal1 => 0,
        ShapeLayer::Metal2 => 1,
        ShapeLayer::Metal3 => 2,
        ShapeLayer::Via1 => 3,
        ShapeLayer::Via2 => 4,
    }
}

pub fn footprint_index(footprint: Footprint) -> usize {
    match footprint {
        Footprint::Node => 0,
        Footprint::LandingX => 1,
        Footprint::LandingY => 2,
        Footprint::WireX => 3,
        Footprint::WireY => 4,
        Footprint::Cut => 5,
    }
}

// Nodes under a footprint
pub fn covered_nodes(footprint: Footprint, i: i32, j: i32) -> [(i32, i32); 2] {
    match footprint {
        Footprint::WireX => [(i, j), (i + 1, j)],
        Footprint::WireY => [(i, j), (i, j + 1)],
        _ => [(i, j), (i, j)],
    }
}

// Shapes meeting only at a corner do not merge
pub fn joins(a: &Rect, b: &Rect) -> bool {
    let across = a.x1.min(b.x1) - a.x0.max(b.x0);
    let along = a.y1.min(b.y1) - a.y0.max(b.y0);
    across >= 0 && along >= 0 && (across > 0 || along > 0)
}

pub fn gap_squared(a: &Rect, b: &Rect) -> i64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    dx * dx + dy * dy
}

// CONFLICT TABLE
// Plain routed shapes are never wide lines, so the plain space applies between them;
// next to a wide power shape the wide space applies.

// Merged, or closer than the space
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Contact {
    Joined,
    Near,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Conflict {
    pub other: Footprint,
    pub di: i32,
    pub dj: i32,
    pub contact: Contact,
}

// Entries for each pair of classes, own class first
#[derive(Clone, Debug)]
pub struct ConflictTable {
    classes: usize,
    entries: Vec<Vec<Conflict>>,
}

impl ConflictTable {
    pub fn derive(grid: &Grid, classes: &[Class]) -> ConflictTable {
        let count = classes.len();
        let mut table = ConflictTable {
            classes: count,
            entries: vec![Vec::new(); count * count * SHAPE_LAYERS.len() * FOOTPRINT_KINDS],
        };
        for (a, &own_class) in classes.iter().enumerate() {
            for (b, &other_class) in classes.iter().enumerate() {
                for layer in SHAPE_LAYERS {
                    let space = own_class.space(layer).max(other_class.space(layer));
                    let (reach_i, reach_j) = reach(grid, layer, own_class, other_class);
                    for &own in footprints(layer) {
                        let here = own_class.rect(grid, layer, own, 0, 0);
                        let slot = table.slot(a, b, layer, own);
                        for &other in footprints(layer) {
                            for di in -reach_i..=reach_i {
                                for dj in -reach_j..=reach_j {
                                    let there = other_class.rect(grid, layer, other, di, dj);
                                    let contact = if joins(&here, &there) {
                                        Contact::Joined
                                    } else if gap_squared(&here, &there) < space * space {
                                        Contact::Near
                                    } else {
                                        continue;
                                    };
                                    table.entries[slot].push(Conflict { other, di, dj, contact });
                                }
                            }
                        }
                    }
                }
            }
        }
        table
    }

    fn slot(
        &self,
        own_class: usize,
        other_class: usize,
        layer: ShapeLayer,
        own: Footprint,
    ) -> usize {
        ((own_class * self.classes + other_class) * SHAPE_LAYERS.len() + layer_index(layer))
            * FOOTPRINT_KINDS
            + footprint_index(own)
    }

    pub fn entries(
        &self,
        own_class: usize,
        other_class: usize,
        layer: ShapeLayer,
        own: Footprint,
    ) -> &[Conflict] {
        &self.entries[self.slot(own_class, other_class, layer, own)]
    }

    #[allow(clippy::too_many_arguments)]
    pub fn contact(
        &self,
        own_class: usize,
        other_class: usize,
        layer: ShapeLayer,
        own: Footprint,
        other: Footprint,
        di: i32,
        dj: i32,
    ) -> Option<Contact> {
        self.entries(own_class, other_class, layer, own)
            .iter()
            .find(|c| c.other == other && c.di == di && c.dj == dj)
            .map(|c| c.contact)
    }
}

pub fn routed_space(layer: ShapeLayer) -> i64 {
    match metal_of(layer) {
        Some(metal_layer) => metal(metal_layer).space.value,
        None => via(layer).map(|(rules, _, _)| rules.space.value).unwrap_or(0),
    }
}

// Offsets worth checking
fn reach(grid: &Grid, layer: ShapeLayer, own: Class, other: Class) -> (i32, i32) {
    let extent = own.extent(layer).max(other.extent(layer));
    let space = own.space(layer).max(other.space(layer));
    let along_i = (grid.px + extent + space) / grid.px + 1;
    let along_j = (grid.py + extent + space) / grid.py + 1;
    (along_i as i32, along_j as i32)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid(px: i64, py: i64) -> Grid {
        Grid { x0: 0, y0: 0, px, py, ni: 10, nj: 10 }
    }

    fn product() -> Grid {
        grid(480, 420)
    }

    // DRAWN SIZES

    #[test]
    fn landings_meet_every_enclosure_of_the_vias_they_carry() {
        assert_eq!(drawn(Layer::M1), Drawn { wire: 210, landing: 290 });
        assert_eq!(drawn(Layer::M2), Drawn { wire: 200, landing: 290 });
        assert_eq!(drawn(Layer::M3), Drawn { wire: 200, landing: 290 });

        for (layer, rules, enclosure) in [
            (Layer::M1, VIA1, VIA1.below),
            (Layer::M2, VIA1, VIA1.above),
            (Layer::M2, VIA2, VIA2.below),
            (Layer::M3, VIA2, VIA2.above),
        ] {
            let size = drawn(layer);
            assert!(size.wire >= metal(layer).width.value);
            assert!((size.wire - rules.size.value) / 2 >= enclosure.side.value);
            assert!((size.landing - rules.size.value) / 2 >= enclosure.endcap.value);
        }
    }

    #[test]
    fn routed_shapes_are_never_wide_lines() {
        for layer in [Layer::M1, Layer::M2, Layer::M3] {
            assert!(drawn(layer).landing <= metal(layer).wide.width_over);
        }
    }

    #[test]
    fn wide_fixed_line_needs_the_wide_space_only_past_both_limits() {
        let rail = |width: i64, length: i64| Rect::new(0, 0, length, width);
        assert_eq!(space_to(ShapeLayer::Metal1, &rail(301, 1001)), 220);
        assert_eq!(space_to(ShapeLayer::Metal1, &rail(300, 1001)), 180);
        assert_eq!(space_to(ShapeLayer::Metal1, &rail(301, 1000)), 180);
        assert_eq!(space_to(ShapeLayer::Metal2, &rail(391, 5000)), 240);
        assert_eq!(space_to(ShapeLayer::Metal2, &rail(390, 5000)), 210);
        assert_eq!(space_to(ShapeLayer::Via1, &rail(190, 190)), 220);
    }

    #[test]
    fn corner_contact_does_not_merge() {
        let a = Rect::new(0, 0, 100, 100);
        assert!(joins(&a, &Rect::new(100, 0, 200, 100)));
        assert!(joins(&a, &Rect::new(50, 50, 200, 200)));
        assert!(!joins(&a, &Rect::new(100, 100, 200, 200)));
        assert!(!joins(&a, &Rect::new(101, 0, 200, 100)));
        assert_eq!(gap_squared(&a, &Rect::new(130, 140, 200, 200)), 2500);
    }

    // NET CLASSES

    #[test]
    fn cut_arrays_fill_rows_from_the_bottom() {
        let shapes: Vec<(usize, usize)> = (1..=MAX_CUTS).map(array_shape).collect();
        assert_eq!(
            shapes,
            [
                (1, 1), (2, 1), (2, 2), (2, 2), (3, 2), (3, 2), (3, 3), (3, 3), (3, 3),
                (4, 3), (4, 3), (4, 3), (5, 3), (5, 3), (5, 3), (6, 3), (6, 3), (6, 3),
                (7, 3), (7, 3), (7, 3), (8, 3), (8, 3), (8, 3)
            ]
        );
        assert!(shapes.iter().all(|&(_, rows)| rows <= MAX_ARRAY_ROWS));
    }

    #[test]
    fn power_width_is_drawn_but_never_below_the_plain_wire() {
        let power = |width| Class::Power(Power { width, cuts: 1 });
        assert_eq!(power(200).wire(Layer::M1), 210);
        assert_eq!(power(200).wire(Layer::M2), 200);
        for layer in [Layer::M1, Layer::M2, Layer::M3] {
            assert_eq!(power(480).wire(layer), 480);
            assert_eq!(Class::Plain.wire(layer), drawn(layer).wire);
        }

        // the wide space once the width passes the wide limit of the layer
        assert_eq!(power(300).space(ShapeLayer::Metal1), 180);
        assert_eq!(power(310).space(ShapeLayer::Metal1), 220);
        assert_eq!(power(390).space(ShapeLayer::Metal2), 210);
        assert_eq!(power(400).space(ShapeLayer::Metal3), 240);
        assert_eq!(Class::Plain.space(ShapeLayer::Metal2), 210);
        assert_eq!(power(480).space(ShapeLayer::Via1), 220);
    }

    #[test]
    fn plain_class_keeps_the_drawn_footprints() {
        let g = product();
        let at = |layer, footprint| {
            let r = Class::Plain.rect(&g, layer, footprint, 0, 0);
            (r.width(), r.height())
        };
        assert_eq!(at(ShapeLayer::Metal1, Footprint::Node), (210, 210));
        assert_eq!(at(ShapeLayer::Metal1, Footprint::LandingX), (290, 210));
        assert_eq!(at(ShapeLayer::Metal2, Footprint::LandingY), (200, 290));
        assert_eq!(at(ShapeLayer::Metal3, Footprint::WireX), (680, 200));
        assert_eq!(at(ShapeLayer::Via2, Footprint::Cut), (190, 190));
        assert_eq!(Class::Plain.cuts(ShapeLayer::Via1, 0, 0), vec![Rect::centred(0, 0, 190, 190)]);
    }

    #[test]
    fn power_arrays_keep_the_cut_space_inside_their_enclosures() {
        let g = product();
        for cuts in 1..=MAX_CUTS {
            let class = Class::Power(Power { width: 480, cuts });
            for layer in [ShapeLayer::Via1, ShapeLayer::Via2] {
                let (rules, below, above) = via(layer).unwrap();
                let drawn = class.cuts(layer, g.x(3), g.y(3));
                assert_eq!(drawn.len(), cuts);
                let bounds = class.rect(&g, layer, Footprint::Cut, 3, 3);
                for (k, cut) in drawn.iter().enumerate() {
                    assert_eq!((cut.width(), cut.height()), (rules.size.value, rules.size.value));
                    assert!(bounds.contains(cut));
                    for other in &drawn[k + 1..] {
                        assert!(gap_squared(cut, other) >= rules.space.value * rules.space.value);
                    }
                }
                let edges = [bounds.x0, bounds.y0, bounds.x1, bounds.y1];
                assert!(edges.iter().all(|edge| edge % MANUFACTURING_GRID == 0), "{bounds:?}");

                for (metal, enclosure) in [(below, rules.below), (above, rules.above)] {
                    let margin = enclosure.side.value.max(enclosure.endcap.value);
                    for footprint in [Footprint::LandingX, Footprint::LandingY] {
                        let landing = class.rect(&g, shape_layer(metal), footprint, 3, 3);
                        assert!(landing.contains(&bounds.grow(margin)), "{cuts} {landing:?}");
                        assert!(landing.width().min(landing.height()) >= 480);
                    }
                }
            }
        }
    }

    #[test]
    fn wide_power_wire_rules_out_the_next_track_but_not_the_one_after() {
        let wide = Class::Power(Power { width: 480, cuts: 2 });
        let table = ConflictTable::derive(&product(), &[Class::Plain, wide]);
        for (layer, own, (di, dj)) in [
            (ShapeLayer::Metal3, Footprint::WireX, (0, 1)),
            (ShapeLayer::Metal1, Footprint::WireX, (0, 1)),
            (ShapeLayer::Metal2, Footprint::WireY, (1, 0)),
        ] {
            let near = |k: i32| table.contact(1, 0, layer, own, Footprint::Node, k * di, k * dj);
            assert_eq!(near(1), Some(Contact::Near), "{layer:?}");
            assert_eq!(near(2), None, "{layer:?}");
            let back = table.contact(0, 1, layer, Footprint::Node, own, -di, -dj);
            assert_eq!(back, Some(Contact::Near), "{layer:?}");
        }
        // plain footprints among themselves as before
        let plain = ConflictTable::derive(&product(), &[Class::Plain]);
        for layer in SHAPE_LAYERS {
            for &own in footprints(layer) {
                assert_eq!(table.entries(0, 0, layer, own), plain.entries(0, 0, layer, own));
            }
        }
    }

    // CONFLICT TABLE

    #[test]
    fn metal2_x_landings_on_x_neighbours_are_near_until_the_space() {
        // 480 - 290 leaves 190; a pitch of 500 leaves exactly 210
        let layer = ShapeLayer::Metal2;
        let near = |px| {
            ConflictTable::derive(&grid(px, 420), &[Class::Plain]).contact(
                0,
                0,
                layer,
                Footprint::LandingX,
                Footprint::LandingX,
                1,
                0,
            )
        };
        assert_eq!(near(480), Some(Contact::Near));
        assert_eq!(near(499), Some(Contact::Near));
        assert_eq!(near(500), None);
    }

    #[test]
    fn y_landing_is_near_anything_on_its_y_neighbour_until_the_space() {
        // 420 - 145 - 100 leaves 175; a pitch of 455 leaves exactly 210
        for layer in [ShapeLayer::Metal2, ShapeLayer::Metal3] {
            let near = |py, other| {
                ConflictTable::derive(&grid(480, py), &[Class::Plain]).contact(
                    0,
                    0,
                    layer,
                    Footprint::LandingY,
                    other,
                    0,
                    1,
                )
            };
            assert_eq!(near(420, Footprint::Node), Some(Contact::Near));
            assert_eq!(near(420, Footprint::LandingY), Some(Contact::Near));
            assert_eq!(near(454, Footprint::Node), Some(Contact::Near));
            assert_eq!(near(455, Footprint::Node), None);
            assert_eq!(near(455, Footprint::LandingX), None);
        }
    }

    #[test]
    fn metal1_x_landings_may_sit_on_x_neighbours() {
        // 190 left between them against a space of 180; a pitch of 469 leaves 179
        let near = |px| {
            ConflictTable::derive(&grid(px, 420), &[Class::Plain]).contact(
                0,
                0,
                ShapeLayer::Metal1,
                Footprint::LandingX,
                Footprint::LandingX,
                1,
                0,
            )
        };
        assert_eq!(near(480), None);
        assert_eq!(near(470), None);
        assert_eq!(near(469), Some(Contact::Near));

        let table = ConflictTable::derive(&product(), &[Class::Plain]);
        let y_landing =
            table.contact(0, 0, ShapeLayer::Metal1, Footprint::LandingY, Footprint::Node, 0, 1);
        assert_eq!(y_landing, Some(Contact::Near));
    }

    #[test]
    fn wires_and_nodes_on_neighbouring_tracks_keep_the_space() {
        let table = ConflictTable::derive(&product(), &[Class::Plain]);
        for layer in [ShapeLayer::Metal1, ShapeLayer::Metal2, ShapeLayer::Metal3] {
            for (own, other, di, dj) in [
                (Footprint::Node, Footprint::Node, 1, 0),
                (Footprint::Node, Footprint::Node, 0, 1),
                (Footprint::WireX, Footprint::WireX, 0, 1),
                (Footprint::WireY, Footprint::WireY, 1, 0),
                (Footprint::LandingX, Footprint::Node, 1, 0),
                (Footprint::LandingX, Footprint::WireX, 0, 1),
                (Footprint::LandingX, Footprint::LandingX, 1, 1),
                (Footprint::LandingY, Footprint::LandingY, 1, 1),
                (Footprint::LandingY, Footprint::LandingX, 1, 1),
            ] {
                assert_eq!(
                    table.contact(0, 0, layer, own, other, di, dj),
                    None,
                    "{layer:?} {own:?} {other:?} {di} {dj}"
                );
            }
        }
    }

    #[test]
    fn metal2_neighbour_tracks_fail_one_nm_closer() {
        // nodes on y-neighbours leave 220 at 420; 410 leaves exactly 210 and 409 does not
        let near = |py| {
            ConflictTable::derive(&grid(480, py), &[Class::Plain]).contact(
                0,
                0,
                ShapeLayer::Metal2,
                Footprint::Node,
                Footprint::Node,
                0,
                1,
            )
        };
        assert_eq!(near(410), None);
        assert_eq!(near(409), Some(Contact::Near));
    }

    #[test]
    fn via_cuts_on_neighbour_nodes_keep_their_space() {
        // 420 - 190 leaves 230; 410 leaves exactly 220 and 409 does not
        let near = |py| {
            ConflictTable::derive(&grid(480, py), &[Class::Plain]).contact(
                0,
                0,
                ShapeLayer::Via1,
                Footprint::Cut,
                Footprint::Cut,
                0,
                1,
            )
        };
        assert_eq!(near(420), None);
        assert_eq!(near(410), None);
        assert_eq!(near(409), Some(Contact::Near));
    }

    #[test]
    fn conflict_table_is_symmetric() {
        let classes = [Class::Plain, Class::Power(Power { width: 480, cuts: 3 })];
        for g in [product(), grid(469, 409)] {
            let table = ConflictTable::derive(&g, &classes);
            for (a, b) in [(0, 0), (0, 1), (1, 0), (1, 1)] {
                for layer in SHAPE_LAYERS {
                    for &own in footprints(layer) {
                        for c in table.entries(a, b, layer, own) {
                            let back = table.contact(b, a, layer, c.other, own, -c.di, -c.dj);
                            assert_eq!(back, Some(c.contact));
                        }
                    }
                }
            }
        }
    }

    #[test]
    fn conflict_table_reaches_far_enough() {
        let g = product();
        let classes = [Class::Plain, Class::Power(Power { width: 480, cuts: 3 })];
        let table = ConflictTable::derive(&g, &classes);
        for (a, b) in [(0, 0), (0, 1), (1, 0), (1, 1)] {
            for layer in SHAPE_LAYERS {
                let (reach_i, reach_j) = reach(&g, layer, classes[a], classes[b]);
                for &own in footprints(layer) {
                    for c in table.entries(a, b, layer, own) {
                        assert!(c.di.abs() < reach_i && c.dj.abs() < reach_j);
                    }
                }
            }
        }
    }
}
