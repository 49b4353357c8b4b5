// ENERGY CHECK
// signoff's arcs check compares one rise plus one fall energy of each pin at
// one grid point, and char's own cross-check reads the enable edges at
// 0.15 ns only. This check simulates a stage cell's A-to-Y edges again at the
// slowest index slew, at the lightest and at the rated load, and holds the
// Liberty's rise_power and fall_power there to that run within 5 %.
//
// The deck is its own: the extracted netlist, ideal supplies at the corner's
// voltage, A as two straight ramps 10 ns apart, TE_B (where the cell has it)
// held low, and nothing on Y but the load. ngspice's .measure integrates the
// supply current, so no part of char's schedule, waves or integration is used.
// The energy follows the definition of the characterisation notes: VDD times
// the supply's charge over the edge's window, less the standing current over
// the window's last 0.5 ns times the window's length, and for a rising Y less
// the load's C·VDD² as well.

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

use crate::char;
use crate::compare;
use crate::corner::Corner;
use crate::spice;

pub const TOLERANCE: f64 = 0.05;
pub const SLEW: f64 = 0.4e-9; // 20-80 %, the last index slew
const FIRST: f64 = 1e-9; // A's first 50 % point
const GAP: f64 = 10e-9; // each edge's window, from its ramp's start
const TAIL: f64 = 0.5e-9;
const MAX_STEP: f64 = 20e-12;
const POINT_FLOOR: u64 = 200;

// the cells with an A-to-Y arc and a pin Y
const CELLS: [&str; 2] = ["shbinv_nx1", "shbtri_nx1"];

// the windows of Y falling (A rising) and Y rising (A falling), and the stop
pub fn windows() -> ([(f64, f64); 2], f64) {
    let half = char::ramp(SLEW) / 2.0;
    let up = FIRST;
    let down = FIRST + GAP;
    let stop = down - half + GAP;
    ([(up - half, down - half), (down - half, stop)], stop)
}

// the nodes of the cell's ports, in the order of its .subckt line
pub fn nodes(netlist: &str, cell: &str, path: &Path) -> Result<Vec<String>> {
    let mut found = vec![];
    for port in compare::ports(netlist, cell, path)? {
        if !["A", "TE_B", "Y", "VDD", "VSS"].contains(&port.as_str()) {
            bail!("{cell} in {} has a port {port} that the energy deck does not drive", path.display());
        }
        found.push(port.to_lowercase());
    }
    for needed in ["a", "y", "vdd", "vss"] {
        if !found.iter().any(|n| n == needed) {
            bail!("{cell} in {} has no port {}", path.display(), needed.to_uppercase());
        }
    }
    Ok(found)
}

pub fn deck(cell: &str, corner: &Corner, netlist: &Path, nodes: &[String], load: f64) -> String {
    let vdd = corner.vdd;
    let ([fall, rise], stop) = windows();
    let r = char::ramp(SLEW);
    let mut deck = String::new();
    writeln!(deck, "* shoreflop energy check: {cell} at {}, A to Y at {:.2} ns into {:.3} pF", corner.label(), SLEW * 1e9, load * 1e12).unwrap();
    deck.push_str(&corner.header());
    writeln!(deck, ".option reltol=1e-4 chgtol=1e-16 acct").unwrap();
    writeln!(deck, ".include {}", netlist.display()).unwrap();
    writeln!(deck, "vvdd vdd 0 {vdd}").unwrap();
    writeln!(deck, "vvss vss 0 0").unwrap();
    let up = FIRST - r / 2.0;
    let down = FIRST + GAP - r / 2.0;
    writeln!(deck, "va a 0 pwl(0 0 {up:e} 0 {:e} {vdd} {down:e} {vdd} {:e} 0)", up + r, down + r).unwrap();
    if nodes.iter().any(|n| n == "te_b") {
        writeln!(deck, "vte_b te_b 0 0").unwrap();
    }
    writeln!(deck, "x1 {} {cell}", nodes.join(" ")).unwrap();
    writeln!(deck, "cl y 0 {load:e}").unwrap();
    writeln!(deck, ".tran 1p {stop:e} 0 {MAX_STEP:e}").unwrap();
    for (name, (from, to)) in [("fall", fall), ("rise", rise)] {
        writeln!(deck, ".meas tran q_{name} integ i(vvdd) from={from:e} to={to:e}").unwrap();
        writeln!(deck, ".meas tran q_{name}_tail integ i(vvdd) from={:e} to={to:e}", to - TAIL).unwrap();
        writeln!(deck, ".meas tran y_{name}_end find v(y) at={to:e}").unwrap();
    }
    deck.push_str(".end\n");
    deck
}

// Y's internal energy for its rise and fall from the run's measures; Y must
// have reached each rail by the end of its window
pub fn energies(measures: &std::collections::BTreeMap<String, f64>, vdd: f64, load: f64) -> Result<[f64; 2]> {
    let ([fall, rise], _) = windows();
    let get = |name: &str| measures.get(name).copied().ok_or_else(|| anyhow!("the run printed no measure {name}"));
    let mut found = [0.0; 2];
    for (k, (name, (from, to))) in [("rise", rise), ("fall", fall)].into_iter().enumerate() {
        let end = get(&format!("y_{name}_end"))?;
        let rail = if name == "rise" { vdd } else { 0.0 };
        if (end - rail).abs() > 0.02 * vdd {
            bail!("Y stood at {end:.4} V at the end of its {name} window, not at {rail} V");
        }
        let charge = -get(&format!("q_{name}"))?;
        let standing = -get(&format!("q_{name}_tail"))? / TAIL;
        let supply = vdd * (charge - standing * (to - from));
        found[k] = if name == "rise" { supply - load * vdd * vdd } else { supply };
    }
    Ok(found)
}

// the Liberty's figure within TOLERANCE of the run's, which must be positive
pub fn judge(liberty: f64, simulated: f64) -> Result<()> {
    char::near(liberty, simulated, TOLERANCE, "the Liberty's energy")
}

// rise_power and fall_power of A to Y at SLEW and `load`, in J
pub fn liberty_energies(path: &Path, cell: &'static str, load: f64) -> Result<[f64; 2]> {
    let liberty = compare::read(path, "the committed Liberty")?;
    let arc = compare::Arc { cell, output: "Y", related: "A", kind: "combinational" };
    let tables = compare::arc_tables(&liberty, &arc).with_context(|| format!("{}", path.display()))?;
    let [rise, fall] = compare::edges(&liberty, &tables, SLEW, load)?;
    Ok([rise.energy, fall.energy])
}

pub fn command(cell: &str, corner: &Corner, lib: &Path, extracted: &Path, out: &Path) -> Result<()> {
    let cell = *CELLS.iter().find(|c| **c == cell).ok_or_else(|| anyhow!("the energy check knows {}, not {cell}", CELLS.join(" and ")))?;
    let found = char::cell(cell)?;
    let library = lib.join(format!("{}.lib", char::family_name(char::family(&found)?, corner)));
    let netlist = extracted.join(format!("{cell}.spice"));
    let text = std::fs::read_to_string(&netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
    let nodes = nodes(&text, cell, &netlist)?;
    let netlist = std::fs::canonicalize(&netlist)?;
    let loads = found.loads();
    let mut faults = vec![];
    for (k, load) in [(0, loads[0]), (loads.len() - 1, loads[loads.len() - 1])] {
        let name = format!("{cell}_{}_l{k}", corner.name);
        let run = spice::run(out, &name, &deck(cell, corner, &netlist, &nodes, load), POINT_FLOOR)?;
        let simulated = energies(&run.measures, corner.vdd, load).with_context(|| format!("run {name} (log {})", run.log.display()))?;
        let given = liberty_energies(&library, cell, load)?;
        for (edge, (s, l)) in ["rise", "fall"].iter().zip(simulated.iter().zip(given)) {
            let verdict = judge(l, *s);
            println!(
                "energy check {cell} {}: A to Y {edge}_power at {:.2} ns, {:.3} pF: Liberty {:.4} pJ, simulated {:.4} pJ, {}",
                corner.name,
                SLEW * 1e9,
                load * 1e12,
                l * 1e12,
                s * 1e12,
                if verdict.is_ok() { "within 5 %" } else { "FAIL" }
            );
            if let Err(error) = verdict {
                faults.push(format!("{edge}_power at {:.3} pF: {error:#}", load * 1e12));
            }
        }
    }
    if !faults.is_empty() {
        bail!("energy check {cell} {} against {}: {}", corner.name, library.display(), faults.join("; "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::corner;
    use std::collections::BTreeMap;
    use std::path::PathBuf;

    fn message<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.expect_err("expected a failure"))
    }

    fn cases() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/energy")
    }

    // measures of a run: charges in C (negative: out of the supply)
    fn measures(rise: f64, rise_tail: f64, fall: f64, fall_tail: f64, vdd: f64) -> BTreeMap<String, f64> {
        [
            ("q_rise", rise),
            ("q_rise_tail", rise_tail),
            ("y_rise_end", vdd),
            ("q_fall", fall),
            ("q_fall_tail", fall_tail),
            ("y_fall_end", 0.0),
        ]
        .into_iter()
        .map(|(k, v)| (k.to_string(), v))
        .collect()
    }

    #[test]
    fn the_energy_of_one_run_matches_a_hand_calculation() {
        // 1.2 V, 0.5 pF. Rise: 0.9 pC out of the supply over its window, 0.5 fC over
        // the 0.5 ns tail (1 uA standing). The rise window is 10 ns long, so
        // E = 1.2 * (0.9e-12 - 1e-6 * 10e-9) - 0.5e-12 * 1.44 = 1.068e-12 - 0.72e-12.
        // Fall: 0.3 pC, no standing current, E = 0.36 pJ and no load term.
        let found = energies(&measures(-0.9e-12, -0.5e-15, -0.3e-12, 0.0, 1.2), 1.2, 0.5e-12).unwrap();
        let ([fall, rise], _) = windows();
        assert!(((rise.1 - rise.0) - 10e-9).abs() < 1e-15 && ((fall.1 - fall.0) - 10e-9).abs() < 1e-15);
        assert!((found[0] - 0.348e-12).abs() < 1e-18, "{found:?}");
        assert!((found[1] - 0.36e-12).abs() < 1e-18, "{found:?}");
    }

    #[test]
    fn a_missing_measure_or_an_unsettled_output_fails() {
        let mut m = measures(-0.9e-12, 0.0, -0.3e-12, 0.0, 1.2);
        m.remove("q_fall_tail");
        assert!(message(energies(&m, 1.2, 0.5e-12)).contains("no measure q_fall_tail"));
        let mut m = measures(-0.9e-12, 0.0, -0.3e-12, 0.0, 1.2);
        m.insert("y_rise_end".into(), 1.17);
        assert!(message(energies(&m, 1.2, 0.5e-12)).contains("not at 1.2 V"));
    }

    #[test]
    fn just_past_five_percent_fails_in_both_senses() {
        judge(1.049e-12, 1e-12).unwrap();
        judge(0.951e-12, 1e-12).unwrap();
        assert!(message(judge(1.051e-12, 1e-12)).contains("more than 5 % apart"));
        assert!(message(judge(0.949e-12, 1e-12)).contains("more than 5 % apart"));
        // the fault of issue 24: a negative Liberty entry against a positive run
        assert!(message(judge(-5.817e-12, 0.383e-12)).contains("more than 5 % apart"));
        assert!(message(judge(f64::NAN, 1e-12)).contains("apart"));
        // a run that is not positive never passes
        assert!(message(judge(-1e-12, -1e-12)).contains("apart"));
        assert!(message(judge(0.0, 0.0)).contains("apart"));
    }

    #[test]
    fn the_deck_holds_no_pull_and_measures_both_windows() {
        let nodes: Vec<String> = ["a", "te_b", "y", "vdd", "vss"].iter().map(|s| s.to_string()).collect();
        let deck = deck("shbtri_nx1", &corner::TYP, Path::new("/x/shbtri_nx1.spice"), &nodes, 0.05e-12);
        assert!(!deck.contains("pull") && !deck.contains("spull"));
        assert!(deck.contains("vte_b te_b 0 0"));
        assert!(deck.contains("x1 a te_b y vdd vss shbtri_nx1"));
        assert!(deck.contains("cl y 0 5e-14"));
        for name in ["q_rise", "q_rise_tail", "q_fall", "q_fall_tail", "y_rise_end", "y_fall_end"] {
            assert!(deck.contains(&format!(".meas tran {name} ")), "{name}");
        }
        // A rises first (Y falls), over the ramp of a 0.4 ns 20-80 % slew
        assert!(deck.contains("va a 0 pwl(0 0 6.666666666666667e-10 0 1.3333333333333333e-9 1.2"), "{deck}");
    }

    #[test]
    fn ports_are_read_from_the_subcircuit_line() {
        let path = Path::new("x.spice");
        assert_eq!(nodes(".subckt shbtri_nx1 A TE_B Y VDD VSS\n", "shbtri_nx1", path).unwrap(), ["a", "te_b", "y", "vdd", "vss"]);
        assert!(message(nodes(".subckt other A Y VDD VSS\n", "shbtri_nx1", path)).contains("no subcircuit"));
        assert!(message(nodes(".subckt shbtri_nx1 A EN Y VDD VSS\n", "shbtri_nx1", path)).contains("port EN"));
        assert!(message(nodes(".subckt shbtri_nx1 A VDD VSS\n", "shbtri_nx1", path)).contains("no port Y"));
    }

    #[test]
    fn liberty_entries_are_read_at_the_slowest_slew_in_joules() {
        // rise_power 0.31 and fall_power 0.39 pJ at 0.4 ns and 0.05 pF; 0.32 and 0.40 at 0.5 pF
        let path = cases().join("small_tri.lib");
        let low = liberty_energies(&path, "shbtri_nx1", 0.05e-12).unwrap();
        let high = liberty_energies(&path, "shbtri_nx1", 0.5e-12).unwrap();
        assert!((low[0] - 0.31e-12).abs() < 1e-18 && (low[1] - 0.39e-12).abs() < 1e-18, "{low:?}");
        assert!((high[0] - 0.32e-12).abs() < 1e-18 && (high[1] - 0.40e-12).abs() < 1e-18, "{high:?}");
    }

    #[test]
    fn a_missing_or_garbled_liberty_or_a_missing_cell_fails() {
        assert!(liberty_energies(&cases().join("no_such.lib"), "shbtri_nx1", 0.05e-12).is_err());
        assert!(message(liberty_energies(&cases().join("small_tri.lib"), "shbinv_nx1", 0.05e-12)).contains("no cell shbinv_nx1"));
        let garbled = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/compare/garbled.lib");
        assert!(liberty_energies(&garbled, "shbtri_nx1", 0.05e-12).is_err());
    }

    #[test]
    fn a_cell_without_an_a_to_y_arc_or_a_missing_netlist_fails() {
        let out = std::env::temp_dir().join("shoreflop-energy-test");
        assert!(message(command("shdfr", &corner::TYP, Path::new("lib"), Path::new("build/extracted"), &out)).contains("not shdfr"));
        let missing = cases().join("no_such_folder");
        assert!(message(command("shbtri_nx1", &corner::TYP, Path::new("lib"), &missing, &out)).contains("cannot read"));
    }
}
