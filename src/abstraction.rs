use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsElement, GdsLibrary};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};

use crate::circuit::Direction;
use crate::geom::{Layer, Rect};

const METALS: [Layer; 5] = [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4, Layer::Metal5];

// FLATTENED METAL OF THE ROUTED SLICE

#[derive(Clone, Debug, Default)]
pub struct Flat {
    pub metal: BTreeMap<Layer, Vec<Rect>>,
    pub pins: BTreeMap<Layer, Vec<Rect>>,
    // label text, layer and point
    pub labels: Vec<(String, Layer, i64, i64)>,
    pub boundary: Option<Rect>,
}

fn element_rect(xy: &[gds21::GdsPoint]) -> Rect {
    let xs = xy.iter().map(|p| p.x as i64);
    let ys = xy.iter().map(|p| p.y as i64);
    Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
}

fn flatten(library: &GdsLibrary, name: &str, dx: i64, dy: i64, top: bool, flat: &mut Flat, depth: usize) -> Result<()> {
    if depth > 16 {
        bail!("cell {name} nests too deep");
    }
    let cell = library
        .structs
        .iter()
        .find(|s| s.name == name)
        .ok_or_else(|| anyhow!("the GDS has no cell {name}"))?;
    for elem in &cell.elems {
        match elem {
            GdsElement::GdsBoundary(b) => {
                let rect = element_rect(&b.xy).shift(dx, dy);
                let Some(layer) = METALS.iter().copied().find(|m| m.gds().0 == b.layer) else {
                    if top && (b.layer, b.datatype) == Layer::PrBoundary.gds() {
                        flat.boundary = Some(rect);
                    }
                    continue;
                };
                match b.datatype {
                    0 => flat.metal.entry(layer).or_default().push(rect),
                    2 if top => flat.pins.entry(layer).or_default().push(rect),
                    _ => {}
                }
            }
            GdsElement::GdsPath(_) | GdsElement::GdsBox(_) | GdsElement::GdsArrayRef(_) => {
                bail!("cell {name} holds an element that shoreflop does not draw");
            }
            GdsElement::GdsStructRef(r) => {
                if r.strans.as_ref().is_some_and(|s| s.reflected || s.angle.unwrap_or(0.0) != 0.0 || s.mag.unwrap_or(1.0) != 1.0) {
                    bail!("instance of {} in {name} is turned or scaled", r.name);
                }
                flatten(library, &r.name, dx + r.xy.x as i64, dy + r.xy.y as i64, false, flat, depth + 1)?;
            }
            GdsElement::GdsTextElem(t) if top => {
                if let Some(layer) = METALS.iter().copied().find(|m| m.text_gds() == Some((t.layer, t.texttype))) {
                    flat.labels.push((t.string.clone(), layer, dx + t.xy.x as i64, dy + t.xy.y as i64));
                }
            }
            _ => {}
        }
    }
    Ok(())
}

pub fn read_gds(path: &Path, cell: &str) -> Result<Flat> {
    let library = GdsLibrary::load(path).map_err(|e| anyhow!("cannot read {}: {e:?}", path.display()))?;
    let mut flat = Flat::default();
    flatten(&library, cell, 0, 0, true, &mut flat, 0)?;
    if flat.boundary.is_none() {
        bail!("{cell} in {} has no prBoundary", path.display());
    }
    Ok(flat)
}

// RECTANGLE COVER
// Cuts the union of the rectangles, less the holes, into few rectangles on the
// grid of their own edges.

pub fn cover(rects: &[Rect], holes: &[Rect]) -> Vec<Rect> {
    let mut xs: Vec<i64> = rects.iter().chain(holes).flat_map(|r| [r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = rects.iter().chain(holes).flat_map(|r| [r.y0, r.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    if xs.len() < 2 || ys.len() < 2 {
        return vec![];
    }
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);
    let index = |v: &[i64], a: i64| v.binary_search(&a).unwrap();
    let mut filled = vec![false; nx * ny];
    let paint = |r: &Rect, value: bool, filled: &mut Vec<bool>| {
        for j in index(&ys, r.y0)..index(&ys, r.y1) {
            for i in index(&xs, r.x0)..index(&xs, r.x1) {
                filled[j * nx + i] = value;
            }
        }
    };
    for r in rects {
        paint(r, true, &mut filled);
    }
    for r in holes {
        paint(r, false, &mut filled);
    }

    // runs in each row, grown upwards while the rows above repeat them
    let mut out = vec![];
    let mut open: BTreeMap<(usize, usize), usize> = BTreeMap::new();
    for j in 0..=ny {
        let mut runs = vec![];
        if j < ny {
            let mut i = 0;
            while i < nx {
                if filled[j * nx + i] {
                    let start = i;
                    while i < nx && filled[j * nx + i] {
                        i += 1;
                    }
                    runs.push((start, i));
                } else {
                    i += 1;
                }
            }
        }
        let mut next = BTreeMap::new();
        for run in &runs {
            let since = open.remove(run).unwrap_or(j);
            next.insert(*run, since);
        }
        for ((a, b), since) in open {
            out.push(Rect::new(xs[a], ys[since], xs[b], ys[j]));
        }
        open = next;
    }
    out.sort();
    out
}

// LEF

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn lef_rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(r.x0), decimal(r.y0)),
        LefPoint::new(decimal(r.x1), decimal(r.y1)),
    ))
}

fn layer_geometries(layer: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.name().to_string(),
        geometries: rects.iter().map(lef_rect).collect(),
        vias: vec![],
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

pub struct PinSpec {
    pub name: String,
    pub direction: Direction,
    pub tristate: bool,
}

pub fn abstract_view(cell: &str, flat: &Flat, pins: &[PinSpec]) -> Result<LefLibrary> {
    let boundary = flat.boundary.unwrap();
    if boundary.x0 != 0 || boundary.y0 != 0 {
        bail!("{cell}: the prBoundary does not start at the origin");
    }
    let mut lef_pins = vec![];
    let mut pin_rects: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
    for spec in pins {
        let mut ports = vec![];
        for (text, layer, x, y) in &flat.labels {
            if text != &spec.name {
                continue;
            }
            let shapes: Vec<Rect> = flat
                .pins
                .get(layer)
                .map(|v| v.iter().filter(|r| r.contains_point(*x, *y)).copied().collect())
                .unwrap_or_default();
            if shapes.is_empty() {
                bail!("{cell}: label {text} on {} has no pin shape under it", layer.name());
            }
            pin_rects.entry(*layer).or_default().extend(shapes.iter().copied());
            ports.push(LefPort { class: None, layers: vec![layer_geometries(*layer, &shapes)] });
        }
        if ports.is_empty() {
            bail!("{cell}: port {} has no labelled pin in the layout", spec.name);
        }
        let (direction, use_) = match spec.direction {
            Direction::Input => (LefPinDirection::Input, LefPinUse::Signal),
            Direction::Output => (LefPinDirection::Output { tristate: spec.tristate }, LefPinUse::Signal),
            Direction::Supply if spec.name == "VSS" => (LefPinDirection::Inout, LefPinUse::Ground),
            Direction::Supply => (LefPinDirection::Inout, LefPinUse::Power),
        };
        lef_pins.push(LefPin {
            name: spec.name.clone(),
            ports,
            direction: Some(direction),
            use_: Some(use_),
            shape: None,
            antenna_model: None,
            antenna_attrs: vec![],
            taper_rule: None,
            net_expr: None,
            supply_sensitivity: None,
            ground_sensitivity: None,
            must_join: None,
            properties: None,
        });
    }

    let mut obs = vec![];
    for layer in METALS {
        let metal = flat.metal.get(&layer).cloned().unwrap_or_default();
        let holes = pin_rects.get(&layer).cloned().unwrap_or_default();
        let rects = cover(&metal, &holes);
        if !rects.is_empty() {
            obs.push(layer_geometries(layer, &rects));
        }
    }

    let mut lef_macro = LefMacro::new(cell);
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.foreign = Some(LefForeign { cell_name: cell.to_string(), pt: Some(LefPoint::new(decimal(0), decimal(0))), orient: None });
    lef_macro.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    lef_macro.size = Some((decimal(boundary.x1), decimal(boundary.y1)));
    lef_macro.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    lef_macro.pins = lef_pins;
    lef_macro.obs = obs;

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.macros.push(lef_macro);
    Ok(library)
}

pub fn pins_from_cdl(path: &Path) -> Result<Vec<PinSpec>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let line = text
        .lines()
        .find(|l| l.starts_with("*.PININFO"))
        .ok_or_else(|| anyhow!("{} has no PININFO line", path.display()))?;
    let tristate = text.contains("TE_B");
    line.split_whitespace()
        .skip(1)
        .map(|item| {
            let (name, code) = item
                .split_once(':')
                .ok_or_else(|| anyhow!("{}: bad PININFO item {item}", path.display()))?;
            let direction = match code {
                "I" => Direction::Input,
                "O" => Direction::Output,
                "B" => Direction::Supply,
                _ => bail!("{}: bad PININFO item {item}", path.display()),
            };
            Ok(PinSpec { name: name.to_string(), direction, tristate })
        })
        .collect()
}

// lef21 3.0.0-pre.2 writes "MACRO name ;", which the LEF reference and
// OpenROAD's reader refuse, so the semicolon is taken off that one line.
pub fn mend_macro_line(text: &str, cell: &str) -> Result<String> {
    let wrong = format!("MACRO {cell} ;");
    let mut found = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            if line.trim_end() == wrong {
                found += 1;
                format!("MACRO {cell}")
            } else {
                line.to_string()
            }
        })
        .collect();
    let right = format!("MACRO {cell}");
    if found + text.lines().filter(|l| l.trim_end() == right).count() != 1 {
        bail!("the LEF writer gave no single MACRO line for {cell}");
    }
    Ok(lines.join("\n") + "\n")
}

pub fn abstract_cell(cell_dir: &Path, gds: &Path, out_dir: &Path) -> Result<()> {
    let cell = cell_dir
        .file_name()
        .and_then(|n| n.to_str())
        .ok_or_else(|| anyhow!("{} is not a cell folder", cell_dir.display()))?
        .to_string();
    let pins = pins_from_cdl(&cell_dir.join(format!("{cell}.cdl")))?;
    let flat = read_gds(gds, &cell)?;
    let library = abstract_view(&cell, &flat, &pins)?;
    std::fs::create_dir_all(out_dir).with_context(|| format!("cannot create {}", out_dir.display()))?;
    let path = out_dir.join(format!("{cell}.lef"));
    let text = library.to_string().map_err(|e| anyhow!("cannot write the LEF of {cell}: {e:?}"))?;
    let text = mend_macro_line(&text, &cell)?;
    let text = format!("# Generated by shoreflop abstract from the routed layout; edit the generator, not this file.\n{text}");
    std::fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn area(rects: &[Rect]) -> i64 {
        rects.iter().map(|r| r.area()).sum()
    }

    #[test]
    fn cover_is_exact_and_disjoint() {
        let rects = [Rect::new(0, 0, 100, 10), Rect::new(50, 0, 60, 100), Rect::new(0, 0, 100, 10)];
        let out = cover(&rects, &[]);
        assert_eq!(area(&out), 100 * 10 + 10 * 90);
        for (k, a) in out.iter().enumerate() {
            for b in &out[k + 1..] {
                assert!(!a.overlaps(b));
            }
        }
    }

    #[test]
    fn cover_leaves_holes_open() {
        let out = cover(&[Rect::new(0, 0, 100, 100)], &[Rect::new(40, 40, 60, 100)]);
        assert_eq!(area(&out), 100 * 100 - 20 * 60);
        assert!(out.iter().all(|r| !r.overlaps(&Rect::new(40, 40, 60, 100))));
    }
}

#[cfg(test)]
mod readback {
    use super::*;

    fn flat() -> Flat {
        let mut flat = Flat::default();
        flat.boundary = Some(Rect::new(0, 0, 10_000, 5_000));
        flat.metal.insert(Layer::Metal2, vec![Rect::new(1_000, 4_300, 1_290, 5_000), Rect::new(1_000, 2_000, 4_000, 2_200)]);
        flat.pins.insert(Layer::Metal2, vec![Rect::new(1_000, 4_300, 1_290, 5_000)]);
        flat.metal.insert(Layer::Metal5, vec![Rect::new(0, 500, 10_000, 3_500)]);
        flat.pins.insert(Layer::Metal5, vec![Rect::new(0, 500, 10_000, 3_500)]);
        flat.labels.push(("A".into(), Layer::Metal2, 1_145, 4_650));
        flat.labels.push(("VSS".into(), Layer::Metal5, 5_000, 2_000));
        flat
    }

    fn pins() -> Vec<PinSpec> {
        vec![
            PinSpec { name: "A".into(), direction: Direction::Input, tristate: false },
            PinSpec { name: "VSS".into(), direction: Direction::Supply, tristate: false },
        ]
    }

    fn rects(geometries: &[LefLayerGeometries]) -> Vec<(String, Vec<Rect>)> {
        geometries
            .iter()
            .map(|g| {
                let list = g
                    .geometries
                    .iter()
                    .map(|s| match s {
                        LefGeometry::Shape(LefShape::Rect(a, b)) => {
                            let nm = |d: LefDecimal| (d * LefDecimal::new(1000, 0)).round().to_string().parse::<i64>().unwrap();
                            Rect::new(nm(a.x), nm(a.y), nm(b.x), nm(b.y))
                        }
                        other => panic!("unexpected geometry {other:?}"),
                    })
                    .collect();
                (g.layer_name.clone(), list)
            })
            .collect()
    }

    #[test]
    fn lef_reads_back_with_the_same_pins_and_obstructions() {
        let written = abstract_view("pair", &flat(), &pins()).unwrap();
        let text = mend_macro_line(&written.to_string().unwrap(), "pair").unwrap();
        let path = std::env::temp_dir().join(format!("shoreflop-readback-{}.lef", std::process::id()));
        std::fs::write(&path, &text).unwrap();
        let read = LefLibrary::open(&path).unwrap();
        std::fs::remove_file(&path).unwrap();

        let (a, b) = (&written.macros[0], &read.macros[0]);
        assert_eq!(b.name, "pair");
        assert_eq!(a.size, b.size);
        assert_eq!(a.pins.len(), b.pins.len());
        for (p, q) in a.pins.iter().zip(&b.pins) {
            assert_eq!(p.name, q.name);
            assert_eq!(p.direction, q.direction);
            assert_eq!(rects(&p.ports[0].layers), rects(&q.ports[0].layers));
        }
        assert_eq!(rects(&a.obs), rects(&b.obs));
        assert_eq!(rects(&b.obs), vec![("Metal2".to_string(), vec![Rect::new(1_000, 2_000, 4_000, 2_200)])]);
        assert!(text.contains("MACRO pair\n"));
    }

    #[test]
    fn a_port_without_a_labelled_pin_fails() {
        let mut flat = flat();
        flat.labels.retain(|(t, _, _, _)| t != "A");
        assert!(abstract_view("pair", &flat, &pins()).is_err());
    }

    #[test]
    fn a_label_off_its_pin_shape_fails() {
        let mut flat = flat();
        flat.labels[0].3 = 100;
        assert!(abstract_view("pair", &flat, &pins()).is_err());
    }
}
