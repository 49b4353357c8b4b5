use std::collections::BTreeMap;
use std::fmt;

use anyhow::{anyhow, bail, Context, Result};

use crate::geom::{Layer, Rect};
use crate::layout::kit_layer;
use crate::router::{rules, Shape, ShapeLayer};

// ROWS

pub const HEADER: &str = "net layer least_width_um least_cuts";
pub const TARGET_HEADER: &str = "net length_um target_um tolerance_um";

const ROUTING_LAYERS: [Layer; 5] = [Layer::Metal1, Layer::Via1, Layer::Metal2, Layer::Via2, Layer::Metal3];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Least {
    Width(i64), // narrowest line, nm
    Cuts(usize), // fewest cuts in one via
}

// One net's wiring on one layer
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Row {
    pub layer: Layer,
    pub least: Least,
}

impl fmt::Display for Row {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self.least {
            Least::Width(nm) => write!(f, "{} {} -", self.layer.name(), microns(nm)),
            Least::Cuts(count) => write!(f, "{} - {count}", self.layer.name()),
        }
    }
}

// two decimals, three where the width needs them
fn microns(nm: i64) -> String {
    if nm % 10 == 0 {
        format!("{:.2}", nm as f64 / 1000.0)
    } else {
        format!("{:.3}", nm as f64 / 1000.0)
    }
}

// Rows of every net that has routed shapes, nets by name and layers bottom up
pub fn rows(shapes: &[Shape]) -> BTreeMap<String, Vec<Row>> {
    let mut drawn: BTreeMap<(&str, Layer), (ShapeLayer, Vec<Rect>)> = BTreeMap::new();
    for shape in shapes {
        let entry = drawn.entry((shape.net.as_str(), kit_layer(shape.layer))).or_insert((shape.layer, vec![]));
        entry.1.push(shape.rect);
    }

    let mut out: BTreeMap<String, Vec<Row>> = BTreeMap::new();
    for ((net, layer), (shape_layer, rects)) in drawn {
        let least = match rules::via(shape_layer) {
            Some((via, _, _)) => Least::Cuts(fewest_cuts(&rects, via.space.value)),
            None => Least::Width(rects.iter().map(|r| r.width().min(r.height())).min().unwrap()),
        };
        out.entry(net.to_string()).or_default().push(Row { layer, least });
    }
    out
}

// Cuts no farther apart than the cut space make one array. A power net's vias are arrays
// at the cut space; a plain net's cuts stand a node pitch apart, farther than that on the
// slice grid, so each of its vias is one cut.
fn fewest_cuts(cuts: &[Rect], space: i64) -> usize {
    let mut array = vec![usize::MAX; cuts.len()];
    let mut sizes = vec![];
    for start in 0..cuts.len() {
        if array[start] != usize::MAX {
            continue;
        }
        let number = sizes.len();
        array[start] = number;
        let mut size = 0;
        let mut open = vec![start];
        while let Some(k) = open.pop() {
            size += 1;
            for other in 0..cuts.len() {
                if array[other] == usize::MAX && rules::gap_squared(&cuts[k], &cuts[other]) <= space * space {
                    array[other] = number;
                    open.push(other);
                }
            }
        }
        sizes.push(size);
    }
    sizes.into_iter().min().unwrap_or(0)
}

// READER

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Section {
    Lengths,
    Wiring,
    Groups,
    Targets,
}

const SECTIONS: [(Section, &str); 4] = [
    (Section::Lengths, "net length_um"),
    (Section::Wiring, HEADER),
    (Section::Groups, "group spread_um tolerance_um"),
    (Section::Targets, TARGET_HEADER),
];

// A net routed to a target length, um
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Target {
    pub length: f64,
    pub target: f64,
    pub tolerance: f64,
}

#[cfg_attr(not(test), allow(dead_code))]
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Wiring {
    pub cell: String,
    pub lengths: BTreeMap<String, f64>, // um
    pub nets: BTreeMap<String, Vec<Row>>,
    pub groups: BTreeMap<String, (f64, f64)>, // spread and tolerance, um
    pub targets: BTreeMap<String, Target>,
}

#[cfg_attr(not(test), allow(dead_code))]
pub fn read(text: &str) -> Result<Wiring> {
    let mut lines = text.lines().enumerate();
    let first = lines.next().map(|(_, line)| line).unwrap_or("");
    let cell = first
        .strip_prefix("# Route report of ")
        .and_then(|rest| rest.strip_suffix(" written by shoreflop route"))
        .filter(|cell| !cell.is_empty() && !cell.contains(char::is_whitespace))
        .ok_or_else(|| anyhow!("the first line {first:?} is not the heading of a shoreflop route report"))?;

    let mut wiring = Wiring { cell: cell.to_string(), ..Wiring::default() };
    let mut found = 0;
    for (k, line) in lines {
        if let Some(at) = SECTIONS.iter().position(|(_, header)| *header == line) {
            if at < found {
                bail!("line {}: section {line:?} repeats", k + 1);
            }
            if at > found {
                bail!("line {}: section {:?} is missing before {line:?}", k + 1, SECTIONS[found].1);
            }
            found += 1;
            continue;
        }
        let Some(&(section, _)) = found.checked_sub(1).map(|at| &SECTIONS[at]) else {
            bail!("line {}: {line:?} comes before the first section", k + 1);
        };
        entry(&mut wiring, section, line).with_context(|| format!("line {}: {line:?}", k + 1))?;
    }
    if let Some((_, header)) = SECTIONS.get(found) {
        bail!("the route report has no section {header:?}");
    }

    // CONSISTENCY
    if wiring.lengths.is_empty() {
        bail!("the route report lists no net");
    }
    for net in wiring.nets.keys() {
        if !wiring.lengths.contains_key(net) {
            bail!("net {net} has wiring but no length");
        }
    }
    for (net, length) in &wiring.lengths {
        let metal = wiring.nets.get(net).is_some_and(|rows| rows.iter().any(|row| row.layer.is_metal()));
        if *length > 0.0 && !metal {
            bail!("net {net} is {length} um long but has no wiring row on a metal");
        }
    }
    for (net, target) in &wiring.targets {
        match wiring.lengths.get(net) {
            None => bail!("net {net} has a target row but no length"),
            Some(length) if *length != target.length => {
                bail!("net {net} is {length} um long, but its target row gives {} um", target.length)
            }
            Some(_) => {}
        }
        let nm = |um: f64| (um * 1000.0).round() as i64;
        if (nm(target.length) - nm(target.target)).abs() > nm(target.tolerance) {
            bail!(
                "net {net} is {} um long, not within {} um of its {} um target",
                target.length,
                target.tolerance,
                target.target
            );
        }
    }
    Ok(wiring)
}

fn entry(wiring: &mut Wiring, section: Section, line: &str) -> Result<()> {
    let fields: Vec<&str> = line.split_whitespace().collect();
    let expected = match section {
        Section::Lengths => 2,
        Section::Wiring => 4,
        Section::Groups => 3,
        Section::Targets => 4,
    };
    if fields.len() != expected {
        bail!("has {} fields, not {expected}", fields.len());
    }
    let name = fields[0].to_string();

    match section {
        Section::Lengths => {
            let length = number(fields[1])?;
            if wiring.lengths.insert(name, length).is_some() {
                bail!("repeats a net");
            }
        }
        Section::Groups => {
            let spread = (number(fields[1])?, number(fields[2])?);
            if wiring.groups.insert(name, spread).is_some() {
                bail!("repeats a group");
            }
        }
        Section::Targets => {
            let target =
                Target { length: number(fields[1])?, target: number(fields[2])?, tolerance: number(fields[3])? };
            if wiring.targets.insert(name, target).is_some() {
                bail!("repeats a net");
            }
        }
        Section::Wiring => {
            let row = row(fields[1], fields[2], fields[3])?;
            let rows = wiring.nets.entry(name).or_default();
            if rows.iter().any(|other| other.layer == row.layer) {
                bail!("repeats a layer of the net");
            }
            rows.push(row);
        }
    }
    Ok(())
}

fn row(layer: &str, width: &str, cuts: &str) -> Result<Row> {
    let layer = Layer::from_name(layer)
        .filter(|known| ROUTING_LAYERS.contains(known))
        .ok_or_else(|| anyhow!("{layer} is not a routing layer"))?;
    let least = match (layer.is_metal(), width, cuts) {
        (true, _, "-") => {
            let nm = number(width)? * 1000.0;
            if nm <= 0.0 || (nm - nm.round()).abs() > 1e-6 {
                bail!("width {width} um is not a whole number of nm above zero");
            }
            Least::Width(nm.round() as i64)
        }
        (false, "-", _) => match cuts.parse::<usize>() {
            Ok(count) if count > 0 => Least::Cuts(count),
            _ => bail!("{cuts} is not a cut count"),
        },
        (true, _, _) => bail!("a line on {} has cuts", layer.name()),
        (false, _, _) => bail!("a via on {} has a width", layer.name()),
    };
    Ok(Row { layer, least })
}

fn number(text: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() && value >= 0.0 => Ok(value),
        _ => bail!("{text} is not a length"),
    }
}

// POWER TABLE
// Every row of a power net must meet the width and cut count that its power line asks
// for. A net with a power line but no routed row cannot be judged, so it fails too.

pub fn meets_table(wiring: &Wiring, lines: &[(String, rules::Power)]) -> Result<()> {
    let mut short = vec![];
    for (net, power) in lines {
        let Some(rows) = wiring.nets.get(net) else {
            bail!("power net {net} has no wiring row in the route report");
        };
        for row in rows {
            match row.least {
                Least::Width(nm) if nm < power.width => short.push(format!(
                    "{net} {} {} um against {} um",
                    row.layer.name(),
                    microns(nm),
                    microns(power.width)
                )),
                Least::Cuts(count) if count < power.cuts => short.push(format!(
                    "{net} {} {count} cuts against {}",
                    row.layer.name(),
                    power.cuts
                )),
                _ => {}
            }
        }
    }
    if !short.is_empty() {
        bail!("the wiring falls short of its power table: {}", short.join(", "));
    }
    Ok(())
}

// CURRENT RATING
// Half the process specification's DC densities, which hold for 11 years at 105 C, since
// the library is rated to 125 C; mA.

const CUT_MA: f64 = 0.2; // Via1 to Via4, a cut
const METAL1_NARROW_MA: f64 = 0.18; // 0.16 to 0.36 um
const METAL1_NARROW_NM: i64 = 360;
const METAL_NARROW_MA: f64 = 0.3; // Metal2 to Metal5, 0.2 to 0.3 um
const METAL_NARROW_NM: i64 = 300;
const METAL_MA_PER_UM: f64 = 1.0; // Metal2 to Metal5 above 0.3 um

// The least current, mA, that the net's routed wiring carries on average, and what sets
// it. Contacts (0.15 mA each on the same terms) are drawn by the device access cells and
// the rails, stacks and pins outside the router, so none of them is in the route report;
// the net's whole path may be rated lower than this.
#[cfg_attr(not(test), allow(dead_code))]
pub fn net_limit_ma(rows: &[Row]) -> Result<(f64, String)> {
    let mut least: Option<(f64, String)> = None;
    for row in rows {
        let rated = rating(row)?;
        // ties go to the name, so the order of the rows never matters
        let lower = least.as_ref().map_or(true, |(ma, name)| (rated.0, &rated.1) < (*ma, name));
        if lower {
            least = Some(rated);
        }
    }
    least.ok_or_else(|| anyhow!("a net without wiring rows has no current rating"))
}

fn rating(row: &Row) -> Result<(f64, String)> {
    let layer = row.layer.name();
    match (row.layer, row.least) {
        (_, Least::Cuts(0)) => bail!("a via on {layer} has no cuts"),
        (Layer::Via1 | Layer::Via2 | Layer::Via3 | Layer::Via4, Least::Cuts(count)) => {
            let name = if count == 1 { format!("one {layer} cut") } else { format!("{count} {layer} cuts") };
            Ok((count as f64 * CUT_MA, name))
        }
        (Layer::Metal1, Least::Width(nm)) => {
            if nm < rules::METAL1.width.value {
                bail!("{layer} {} um is below the minimum width", microns(nm));
            }
            // The table gives Metal1 only up to 0.36 um; scaling that figure with the
            // width above it is our assumption.
            let ma = METAL1_NARROW_MA * (nm.max(METAL1_NARROW_NM) as f64 / METAL1_NARROW_NM as f64);
            Ok((ma, format!("{layer} {} um", microns(nm))))
        }
        (Layer::Metal2 | Layer::Metal3 | Layer::Metal4 | Layer::Metal5, Least::Width(nm)) => {
            if nm < rules::METAL2.width.value {
                bail!("{layer} {} um is below the minimum width", microns(nm));
            }
            let ma = if nm <= METAL_NARROW_NM { METAL_NARROW_MA } else { METAL_MA_PER_UM * nm as f64 / 1000.0 };
            Ok((ma, format!("{layer} {} um", microns(nm))))
        }
        (_, least) => bail!("no current rating for {least:?} on {layer}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const CLEAN: &str = include_str!("../tests/cases/wiring/shbinv_nx1.route.txt");

    fn message<T: fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    fn wire(layer: Layer, nm: i64) -> Row {
        Row { layer, least: Least::Width(nm) }
    }

    fn via(layer: Layer, count: usize) -> Row {
        Row { layer, least: Least::Cuts(count) }
    }

    fn limit(rows: &[Row]) -> (f64, String) {
        net_limit_ma(rows).unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-9
    }

    // POWER TABLE
    const WIDE: &str = "\
# Route report of shodfr_bt written by shoreflop route
net length_um
PAD 30.00
VSS 40.00
net layer least_width_um least_cuts
PAD Metal2 2.00 -
PAD Via2 - 12
PAD Metal3 2.00 -
VSS Metal1 0.21 -
VSS Via1 - 1
group spread_um tolerance_um
net length_um target_um tolerance_um
";

    fn table(cuts: usize) -> Vec<(String, rules::Power)> {
        vec![("PAD".to_string(), rules::Power { width: 2000, cuts })]
    }

    #[test]
    fn wiring_that_meets_its_table_passes() {
        meets_table(&read(WIDE).unwrap(), &table(12)).unwrap();
    }

    #[test]
    fn one_cut_short_of_the_table_fails() {
        let error = message(meets_table(&read(WIDE).unwrap(), &table(13)));
        assert!(error.contains("PAD Via2 12 cuts against 13"), "{error}");
        let narrow = WIDE.replace("PAD Metal3 2.00 -", "PAD Metal3 1.99 -");
        let error = message(meets_table(&read(&narrow).unwrap(), &table(12)));
        assert!(error.contains("PAD Metal3 1.99 um against 2.00 um"), "{error}");
    }

    #[test]
    fn a_power_net_without_wiring_fails() {
        let lines = vec![("bd".to_string(), rules::Power { width: 200, cuts: 1 })];
        assert!(message(meets_table(&read(WIDE).unwrap(), &lines)).contains("bd has no wiring row"));
    }

    // READER

    #[test]
    fn clean_report_parses() {
        let wiring = read(CLEAN).unwrap();
        assert!(wiring.lengths.len() > 5);
        assert_eq!(wiring.groups.len(), 1);
        for net in ["bu", "bd", "Y", "VDD", "VSS"] {
            assert!(wiring.lengths[net] > 0.0, "{net}");
            assert!(!wiring.nets[net].is_empty(), "{net}");
        }
        for rows in wiring.nets.values() {
            assert!(net_limit_ma(rows).is_ok());
        }

        // the stage's power path
        let via2 = (0.2, "one Via2 cut".to_string());
        let metal1 = (0.18, "Metal1 0.21 um".to_string());
        for (net, expected) in [("bu", &via2), ("bd", &via2), ("Y", &via2), ("VDD", &metal1), ("VSS", &metal1)] {
            assert_eq!(&limit(&wiring.nets[net]), expected, "{net}");
        }
    }

    #[test]
    fn report_without_the_wiring_section_fails() {
        let old: String = CLEAN
            .lines()
            .filter(|line| *line != HEADER && line.split_whitespace().count() != 4)
            .map(|line| format!("{line}\n"))
            .collect();
        assert!(message(read(&old)).contains(HEADER));
        let without_groups = CLEAN.split("group spread_um").next().unwrap();
        assert!(message(read(without_groups)).contains("no section"));
        let without_targets = CLEAN.split(TARGET_HEADER).next().unwrap();
        assert!(message(read(without_targets)).contains(&format!("no section {TARGET_HEADER:?}")));
    }

    #[test]
    fn target_row_reads_beside_the_length() {
        let wiring = read(CLEAN).unwrap();
        assert_eq!(wiring.cell, "shbinv_nx1");
        assert!(wiring.targets.is_empty());

        let targeted = read(&format!("{CLEAN}Y 48.18 48.00 0.25\n")).unwrap();
        assert_eq!(targeted.targets["Y"], Target { length: 48.18, target: 48.0, tolerance: 0.25 });
        assert!(read(&format!("{CLEAN}Y 48.18 47.93 0.25\n")).is_ok());
        assert!(read(&format!("{CLEAN}Y 48.18 48.43 0.25\n")).is_ok());
    }

    #[test]
    fn target_row_off_its_target_or_its_length_fails() {
        let off = |row: &str| message(read(&format!("{CLEAN}{row}\n")));
        assert!(off("Y 48.18 47.92 0.25").contains("not within 0.25 um of its 47.92 um target"));
        assert!(off("Y 48.18 48.44 0.25").contains("not within"));
        assert!(off("Y 48.20 48.00 0.25").contains("its target row gives 48.2 um"));
        assert!(off("CLK 36.00 36.00 0.25").contains("net CLK has a target row but no length"));
        assert!(off("Y 48.18 48.00").contains("3 fields, not 4"));
        assert!(off("Y 48.18 48.00 0,25").contains("0,25 is not a length"));
        assert!(off("Y 48.18 48.00 0.25\nY 48.18 48.00 0.25").contains("repeats a net"));
    }

    #[test]
    fn garbled_line_fails() {
        let garbled = CLEAN.replacen(" Metal1 0.21 -", " Metal1 0,21 -", 1);
        assert!(message(read(&garbled)).contains("0,21 is not a length"));
        let short = CLEAN.replacen(" Metal1 0.21 -", " Metal1 0.21", 1);
        assert!(message(read(&short)).contains("3 fields"));
        let blank = CLEAN.replacen("group spread_um", "\ngroup spread_um", 1);
        assert!(read(&blank).is_err());
        let cuts_on_metal = CLEAN.replacen(" Metal1 0.21 -", " Metal1 0.21 1", 1);
        assert!(message(read(&cuts_on_metal)).contains("has cuts"));
        let no_cuts = CLEAN.replacen(" Via1 - 1", " Via1 - 0", 1);
        assert!(message(read(&no_cuts)).contains("not a cut count"));
        assert!(read(&CLEAN.replacen("# Route report", "# Router report", 1)).is_err());
    }

    #[test]
    fn unknown_layer_fails() {
        for layer in ["Metal6", "Metal4", "metal1"] {
            let text = CLEAN.replacen(" Metal2 ", &format!(" {layer} "), 1);
            assert!(message(read(&text)).contains("not a routing layer"), "{layer}");
        }
    }

    #[test]
    fn repeated_row_fails() {
        let line = CLEAN.lines().find(|line| line.ends_with(" Via1 - 1")).unwrap();
        let twice = CLEAN.replacen(line, &format!("{line}\n{line}"), 1);
        assert!(message(read(&twice)).contains("repeats a layer"));
    }

    // WRITER

    #[test]
    fn rows_take_the_narrowest_line_and_the_smallest_array() {
        let shape = |layer, rect, net: &str| Shape { layer, rect, net: net.into() };
        let shapes = [
            shape(ShapeLayer::Metal2, Rect::new(0, 0, 2000, 200), "a"),
            shape(ShapeLayer::Metal2, Rect::new(0, 0, 290, 310), "a"),
            shape(ShapeLayer::Metal1, Rect::new(0, 0, 5000, 410), "b"),
            // two cuts at the cut space and one a node pitch away
            shape(ShapeLayer::Via1, Rect::centred(0, 0, 190, 190), "a"),
            shape(ShapeLayer::Via1, Rect::centred(410, 0, 190, 190), "a"),
            shape(ShapeLayer::Via1, Rect::centred(0, 420, 190, 190), "a"),
            shape(ShapeLayer::Via2, Rect::centred(0, 0, 190, 190), "b"),
            shape(ShapeLayer::Via2, Rect::centred(410, 0, 190, 190), "b"),
        ];
        let rows = rows(&shapes);
        assert_eq!(rows["a"], vec![via(Layer::Via1, 1), wire(Layer::Metal2, 200)]);
        assert_eq!(rows["b"], vec![wire(Layer::Metal1, 410), via(Layer::Via2, 2)]);
        assert_eq!(rows["b"][1].to_string(), "Via2 - 2");
        assert_eq!(wire(Layer::Metal1, 205).to_string(), "Metal1 0.205 -");
    }

    // CURRENT RATING

    #[test]
    fn metal1_narrow_figure_holds_to_0_36_um() {
        assert_eq!(limit(&[wire(Layer::Metal1, 360)]), (0.18, "Metal1 0.36 um".to_string()));
        let (ma, name) = limit(&[wire(Layer::Metal1, 361)]);
        assert!(close(ma, 0.1805), "{ma}");
        assert_eq!(name, "Metal1 0.361 um");
        assert!(net_limit_ma(&[wire(Layer::Metal1, 150)]).is_err());
    }

    #[test]
    fn metal2_narrow_figure_holds_to_0_3_um() {
        assert_eq!(limit(&[wire(Layer::Metal2, 300)]).0, 0.3);
        assert!(close(limit(&[wire(Layer::Metal2, 301)]).0, 0.301));
        assert!(close(limit(&[wire(Layer::Metal3, 1000)]).0, 1.0));
        assert!(net_limit_ma(&[wire(Layer::Metal2, 190)]).is_err());
    }

    #[test]
    fn fewest_cuts_set_the_via_limit() {
        for rows in [[via(Layer::Via1, 2), via(Layer::Via2, 1)], [via(Layer::Via2, 1), via(Layer::Via1, 2)]] {
            assert_eq!(limit(&rows), (0.2, "one Via2 cut".to_string()));
        }
        let (ma, name) = limit(&[via(Layer::Via1, 3)]);
        assert!(close(ma, 0.6), "{ma}");
        assert_eq!(name, "3 Via1 cuts");
    }

    #[test]
    fn least_element_is_a_via_or_a_wire_in_either_order() {
        let via_least = [wire(Layer::Metal2, 200), via(Layer::Via1, 1)];
        let wire_least = [wire(Layer::Metal1, 210), via(Layer::Via1, 1)];
        for flip in [false, true] {
            let (mut a, mut b) = (via_least.to_vec(), wire_least.to_vec());
            if flip {
                a.reverse();
                b.reverse();
            }
            assert_eq!(limit(&a), (0.2, "one Via1 cut".to_string()));
            assert_eq!(limit(&b), (0.18, "Metal1 0.21 um".to_string()));
        }
    }

    #[test]
    fn no_rows_no_rating() {
        assert!(message(net_limit_ma(&[])).contains("no current rating"));
    }
}
