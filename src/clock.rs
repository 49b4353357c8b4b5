use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::gen::CLOCK_TOLERANCE;
use crate::wiring;

pub const NET: &str = "CLK";
// each cell within the tolerance of the library's one target
pub const SPREAD_LIMIT: i64 = 2 * CLOCK_TOLERANCE;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Clock {
    pub cell: String,
    pub length: i64,         // nm
    pub target: Option<i64>, // nm, where the report gives one
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Comparison {
    pub clocks: Vec<Clock>,
    pub spread: i64, // nm
}

fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

pub fn clock_of(report: &str) -> Result<Clock> {
    let wiring = wiring::read(report)?;
    let length = wiring
        .lengths
        .get(NET)
        .ok_or_else(|| anyhow!("the route report of {} gives no length of {NET}", wiring.cell))?;
    let target = wiring.targets.get(NET).map(|row| nm(row.target));
    Ok(Clock { cell: wiring.cell, length: nm(*length), target })
}

// Reports as (path, text), in any order
pub fn compare(reports: &[(String, String)]) -> Result<Comparison> {
    if reports.len() < 2 {
        bail!("the {NET} length comparison needs two route reports at least, not {}", reports.len());
    }
    let mut clocks = vec![];
    let mut cells = BTreeSet::new();
    for (path, text) in reports {
        let clock = clock_of(text).with_context(|| format!("in {path}"))?;
        if !cells.insert(clock.cell.clone()) {
            bail!("{path}: cell {} is given twice", clock.cell);
        }
        clocks.push(clock);
    }
    let lengths: Vec<i64> = clocks.iter().map(|clock| clock.length).collect();
    let spread = lengths.iter().max().unwrap() - lengths.iter().min().unwrap();
    Ok(Comparison { clocks, spread })
}

impl Comparison {
    pub fn passes(&self) -> bool {
        self.spread <= SPREAD_LIMIT
    }

    pub fn table(&self) -> String {
        let mut out = String::new();
        writeln!(out, "cell {NET}_length_um target_um").unwrap();
        for clock in &self.clocks {
            let target = clock.target.map_or("-".to_string(), |nm| format!("{:.2}", um(nm)));
            writeln!(out, "{} {:.2} {target}", clock.cell, um(clock.length)).unwrap();
        }
        writeln!(out, "spread {:.2} um, limit {:.2} um", um(self.spread), um(SPREAD_LIMIT)).unwrap();
        out
    }
}

pub fn read_reports(paths: &[&str]) -> Result<Vec<(String, String)>> {
    paths
        .iter()
        .map(|path| {
            let text = std::fs::read_to_string(Path::new(path)).with_context(|| format!("cannot read {path}"))?;
            Ok((path.to_string(), text))
        })
        .collect()
}

pub fn command(paths: &[&str]) -> Result<()> {
    let comparison = compare(&read_reports(paths)?)?;
    print!("{}", comparison.table());
    if !comparison.passes() {
        bail!(
            "the {NET} lengths lie {:.2} um apart, more than {:.2} um",
            um(comparison.spread),
            um(SPREAD_LIMIT)
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        format!("{}/tests/cases/clock/{name}.route.txt", env!("CARGO_MANIFEST_DIR"))
    }

    fn compared(names: &[&str]) -> Result<Comparison> {
        let paths: Vec<String> = names.iter().map(|name| case(name)).collect();
        let paths: Vec<&str> = paths.iter().map(String::as_str).collect();
        compare(&read_reports(&paths)?)
    }

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn spread_of_exactly_half_a_micron_passes() {
        for names in [["short", "long"], ["long", "short"]] {
            let comparison = compared(&names).unwrap();
            assert_eq!(comparison.spread, 500);
            assert!(comparison.passes(), "{}", comparison.table());
        }
        let table = compared(&["short", "long"]).unwrap().table();
        assert_eq!(
            table,
            "cell CLK_length_um target_um\nshort 39.75 40.00\nlong 40.25 40.00\nspread 0.50 um, limit 0.50 um\n"
        );
    }

    #[test]
    fn spread_just_past_half_a_micron_fails_in_either_order() {
        for names in [["short", "past"], ["past", "short"]] {
            let comparison = compared(&names).unwrap();
            assert_eq!(comparison.spread, 510);
            assert!(!comparison.passes(), "{}", comparison.table());
        }
        assert!(compared(&["long", "past"]).unwrap().passes());
    }

    #[test]
    fn missing_report_fails() {
        let absent = case("absent");
        assert!(!Path::new(&absent).exists());
        assert!(message(read_reports(&[&case("short"), &absent])).contains("cannot read"));
        assert!(command(&[&case("short"), &absent]).is_err());
    }

    #[test]
    fn report_without_clk_fails() {
        for names in [["short", "no_clk"], ["no_clk", "short"]] {
            assert!(message(compared(&names)).contains("gives no length of CLK"));
        }
    }

    #[test]
    fn garbled_length_line_fails() {
        let text = message(compared(&["short", "garbled"]));
        assert!(text.contains("40,00 is not a length"), "{text}");
        assert!(text.contains("garbled.route.txt"), "{text}");
    }

    #[test]
    fn one_report_or_one_cell_twice_is_no_comparison() {
        assert!(message(compared(&["short"])).contains("two route reports at least"));
        assert!(message(compared(&[])).contains("two route reports at least"));
        assert!(message(compared(&["short", "short"])).contains("given twice"));
    }

    #[test]
    fn command_fails_past_the_limit_and_passes_at_it() {
        assert!(command(&[&case("short"), &case("long")]).is_ok());
        assert!(message(command(&[&case("past"), &case("short")])).contains("more than 0.50 um"));
    }
}
