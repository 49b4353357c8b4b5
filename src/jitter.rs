use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::char::{self, Waves};
use crate::datasheet;
use crate::launch::{self, Launch, Spread};
use crate::spice;

pub const CELL: &str = "shodfr_bt";
pub const KIT_FLOP: &str = "sg13g2_dfrbp_1";
pub const KIT_BUFFER: &str = "sg13g2_ebufn_2";
const KIT_NETLIST: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";

// sg13g2_ebufn_2 has a max_capacitance of 0.6 pF, so the two race at 0.5 pF;
// shodfr_bt runs again alone at its rated load
pub const SHARED_LOAD: f64 = 0.5e-12;
pub const RATED_LOAD: f64 = 1e-12;

pub const RIPPLE_V: f64 = 0.03;
pub const RIPPLE_HZ: f64 = 13e6;
pub const CLOCK_HZ: f64 = 100e6;
pub const EDGES: usize = 64; // of each polarity, D toggling
const LEAD_CYCLES: usize = 2;
const SLEW: f64 = 0.15e-9;
const START: f64 = 10e-9;
const TAIL: f64 = 6e-9;
const MAX_STEP: f64 = 100e-12;

const TOGGLE: &str = "toggle";
const RATED: &str = "rated";
const PRBS: &str = "prbs";

// SCHEDULE

#[derive(Debug)]
pub struct Schedule {
    pub bits: Vec<bool>,
    pub clock: Vec<f64>,
    pub expected: Vec<Option<bool>>,
    pub stop: f64,
}

pub fn schedule(pattern: &[bool]) -> Schedule {
    let period = 1.0 / CLOCK_HZ;
    let mut bits = vec![false; LEAD_CYCLES];
    bits.extend_from_slice(pattern);
    let clock: Vec<f64> = (0..bits.len()).map(|k| START + k as f64 * period).collect();
    let expected = launch::expected(&bits, false);
    let stop = clock.last().unwrap() + TAIL;
    Schedule { bits, clock, expected, stop }
}

pub fn toggling() -> Vec<bool> {
    (0..2 * EDGES).map(|k| k % 2 == 0).collect()
}

impl Schedule {
    fn clock_pwl(&self) -> String {
        let half = 0.5 / CLOCK_HZ;
        let changes: Vec<(f64, bool)> = self.clock.iter().flat_map(|&at| [(at, true), (at + half, false)]).collect();
        launch::pwl(&changes, false, SLEW)
    }

    // each bit is set up half a period before its clock edge
    fn data_pwl(&self) -> String {
        let half = 0.5 / CLOCK_HZ;
        let changes: Vec<(f64, bool)> = self.clock.iter().zip(&self.bits).map(|(&at, &bit)| (at - half, bit)).collect();
        launch::pwl(&changes, false, SLEW)
    }

    fn counts(&self) -> (usize, usize) {
        let rises = self.expected.iter().filter(|e| **e == Some(true)).count();
        let falls = self.expected.iter().filter(|e| **e == Some(false)).count();
        (rises, falls)
    }
}

// DECKS
// Both launchers share the rippled VDD; the clock, data and reset sources
// swing to the nominal VDD.

pub fn circuit(header: &Path, netlist: &Path, kit: &Path, schedule: &Schedule, label: &str) -> String {
    let mut deck = String::new();
    writeln!(deck, "* jitter of {CELL} beside {KIT_FLOP} driving {KIT_BUFFER}, {label}").unwrap();
    writeln!(deck, ".include {}", header.display()).unwrap();
    writeln!(deck, ".include {}", netlist.display()).unwrap();
    writeln!(deck, ".include {}", kit.display()).unwrap();
    writeln!(deck, "{}", char::OPTIONS).unwrap();
    writeln!(deck, "vvdd vdd 0 sin({{vdd}} {RIPPLE_V} {RIPPLE_HZ:e})").unwrap();
    writeln!(deck, "vvss vss 0 0").unwrap();
    writeln!(deck, "vr rst 0 pwl(0 0 0.5n 0 0.75n {{vdd}})").unwrap();
    writeln!(deck, "vc clk 0 {}", schedule.clock_pwl()).unwrap();
    writeln!(deck, "vd d 0 {}", schedule.data_pwl()).unwrap();
    writeln!(deck, "x1 d clk rst pad vdd vss {CELL}").unwrap();
    writeln!(deck, "cpad pad 0 {SHARED_LOAD:e}").unwrap();
    writeln!(deck, "xflop q qn clk d rst vdd vss {KIT_FLOP}").unwrap();
    writeln!(deck, "xbuffer z q vss vdd vss {KIT_BUFFER}").unwrap();
    writeln!(deck, "cz z 0 {SHARED_LOAD:e}").unwrap();
    deck.push_str(".end\n");
    deck
}

fn script(runs: &[(&str, &str, Option<&str>, f64)]) -> String {
    let mut out = String::from("* shoreflop jitter session\n.control\nset wr_singlescale\nset wr_vecnames\n");
    for (tag, file, alter, stop) in runs {
        writeln!(out, "source {file}").unwrap();
        if let Some(line) = alter {
            writeln!(out, "{line}").unwrap();
        }
        char::transient(&mut out, tag, *stop, MAX_STEP, "v(clk) v(pad) v(z)");
        writeln!(out, "remcirc").unwrap();
    }
    out.push_str("quit\n.endc\n.end\n");
    out
}

// FIGURES

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Race {
    pub ours: Spread,
    pub ours_mean: f64,
    pub kit: Spread,
    pub kit_mean: f64,
}

impl Race {
    pub fn ratio(&self) -> f64 {
        self.ours.worst().0 / self.kit.worst().0
    }

    pub fn per_delay_ratio(&self) -> f64 {
        (self.ours.worst().0 / self.ours_mean) / (self.kit.worst().0 / self.kit_mean)
    }
}

// every launch of one output, checked against the plan
fn timed(waves: &Waves, output: &str, name: &str, schedule: &Schedule, vdd: f64) -> Result<(Spread, f64)> {
    let found: Vec<Launch> = launch::launches(waves, "v(clk)", output, vdd, &schedule.clock, SLEW, schedule.stop).with_context(|| name.to_string())?;
    launch::captured(&found, &schedule.expected, name)?;
    let (rises, falls) = launch::by_polarity(&found);
    let (needed_rises, needed_falls) = schedule.counts();
    let spread = Spread::of(&rises, &falls, needed_rises.min(needed_falls))?;
    let all: Vec<f64> = rises.iter().chain(&falls).copied().collect();
    Ok((spread, launch::mean(&all)?))
}

pub fn race(waves: &Waves, schedule: &Schedule, vdd: f64) -> Result<Race> {
    let (ours, ours_mean) = timed(waves, "v(pad)", "PAD", schedule, vdd)?;
    let (kit, kit_mean) = timed(waves, "v(z)", "Z", schedule, vdd)?;
    if kit.worst().0 <= 0.0 {
        bail!("{KIT_BUFFER}'s spread is zero, so no ratio can be taken");
    }
    Ok(Race { ours, ours_mean, kit, kit_mean })
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figures {
    pub toggle: Race,
    pub rated: Spread,
    pub rated_mean: f64,
    pub prbs: Race,
}

pub fn report(figures: &Figures) -> Result<String> {
    let mut out = String::new();
    let f = figures;
    launch::figure(&mut out, "spread_ps", f.toggle.ours.worst().0 * 1e12)?;
    launch::figure(&mut out, "mean_delay_ns", f.toggle.ours_mean * 1e9)?;
    launch::figure(&mut out, "kit_spread_ps", f.toggle.kit.worst().0 * 1e12)?;
    launch::figure(&mut out, "kit_mean_delay_ns", f.toggle.kit_mean * 1e9)?;
    launch::figure(&mut out, "jitter_ratio", f.toggle.ratio())?;
    launch::figure(&mut out, "jitter_per_delay_ratio", f.toggle.per_delay_ratio())?;
    launch::figure(&mut out, "rated_load_spread_ps", f.rated.worst().0 * 1e12)?;
    launch::figure(&mut out, "rated_load_mean_delay_ns", f.rated_mean * 1e9)?;
    launch::figure(&mut out, "prbs_spread_ps", f.prbs.ours.worst().0 * 1e12)?;
    launch::figure(&mut out, "kit_prbs_spread_ps", f.prbs.kit.worst().0 * 1e12)?;
    Ok(out)
}

// COMMAND
// signoff's command bench: it gives the corner's header, the extracted
// netlist and the run's folder in the environment

pub struct Paths {
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub kit: PathBuf,
    pub dir: PathBuf,
}

pub fn kit_netlist(root: &Path) -> Result<PathBuf> {
    let path = root.join(KIT_NETLIST);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read the kit's cell netlist {}", path.display()))?;
    for cell in [KIT_FLOP, KIT_BUFFER] {
        has_cell(&text, cell).with_context(|| path.display().to_string())?;
    }
    Ok(path)
}

pub fn has_cell(netlist: &str, cell: &str) -> Result<()> {
    let found = netlist.lines().any(|line| {
        let mut words = line.split_whitespace();
        words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next().is_some_and(|w| w.eq_ignore_ascii_case(cell))
    });
    if !found {
        bail!("the kit's netlist has no cell {cell}");
    }
    Ok(())
}

fn session(paths: &Paths, name: &str, runs: &[(&str, &Schedule, Option<&str>)]) -> Result<(PathBuf, String)> {
    let mut files = vec![];
    let mut lines = vec![];
    for (tag, schedule, alter) in runs {
        let file = format!("{tag}.cir");
        files.push((file.clone(), circuit(&paths.header, &paths.netlist, &paths.kit, schedule, tag)));
        lines.push((*tag, file, *alter, schedule.stop));
    }
    let listed: Vec<(&str, &str, Option<&str>, f64)> = lines.iter().map(|(t, f, a, s)| (*t, f.as_str(), *a, *s)).collect();
    let session = spice::session(&paths.dir, name, &script(&listed), &files)?;
    Ok((session.dir, session.log))
}

fn waves(dir: &Path, log: &str, tag: &str, stop: f64) -> Result<Waves> {
    let counts = char::point_lines(log)?;
    let waves = char::read_waves(dir, tag, &counts)?;
    char::reached(&waves, stop).with_context(|| tag.to_string())?;
    Ok(waves)
}

// Each run is a session of its own, the three side by side, one ngspice
// thread each.
pub fn run(paths: &Paths, vdd: f64) -> Result<Figures> {
    let toggle = schedule(&toggling());
    let prbs = schedule(&datasheet::prbs7());
    let alter = format!("alter cpad {RATED_LOAD:e}");

    let results = std::thread::scope(|scope| {
        let handles = [
            scope.spawn(|| session(paths, "jitter_toggle", &[(TOGGLE, &toggle, None)])),
            scope.spawn(|| session(paths, "jitter_rated", &[(RATED, &toggle, Some(alter.as_str()))])),
            scope.spawn(|| session(paths, "jitter_prbs", &[(PRBS, &prbs, None)])),
        ];
        handles.map(|h| h.join())
    });
    let mut sessions = vec![];
    for result in results {
        sessions.push(result.map_err(|_| anyhow!("a jitter session's thread panicked"))??);
    }
    let [(toggle_dir, toggle_log), (rated_dir, rated_log), (prbs_dir, prbs_log)] = <[(PathBuf, String); 3]>::try_from(sessions).unwrap();

    let toggle_race = race(&waves(&toggle_dir, &toggle_log, TOGGLE, toggle.stop)?, &toggle, vdd).context("toggling, 0.5 pF")?;
    let (rated, rated_mean) = timed(&waves(&rated_dir, &rated_log, RATED, toggle.stop)?, "v(pad)", "PAD", &toggle, vdd).context("toggling, 1 pF")?;
    let prbs_race = race(&waves(&prbs_dir, &prbs_log, PRBS, prbs.stop)?, &prbs, vdd).context("PRBS7, 0.5 pF")?;
    Ok(Figures { toggle: toggle_race, rated, rated_mean, prbs: prbs_race })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_toggling_run_launches_sixty_four_edges_of_each_polarity() {
        let s = schedule(&toggling());
        assert_eq!(s.counts(), (EDGES, EDGES));
        assert_eq!(s.clock.len(), LEAD_CYCLES + 2 * EDGES);
        assert!((s.clock[1] - s.clock[0] - 10e-9).abs() < 1e-18);
        let p = schedule(&datasheet::prbs7());
        assert_eq!(p.counts(), (32, 31));
    }

    #[test]
    fn the_ripple_spans_many_phases_of_the_clock() {
        // 13 MHz against 100 MHz: the 128 launches fall on more than fifteen
        // ripple periods, at phases that do not repeat within one of them
        let s = schedule(&toggling());
        let span = s.clock.last().unwrap() - s.clock[LEAD_CYCLES];
        assert!(span * RIPPLE_HZ > 15.0);
        let phases: Vec<i64> = s.clock.iter().take(8).map(|t| ((t * RIPPLE_HZ).fract() * 1000.0) as i64).collect();
        let mut unique = phases.clone();
        unique.sort();
        unique.dedup();
        assert_eq!(unique.len(), phases.len());
    }

    #[test]
    fn a_kit_cell_the_netlist_lacks_fails_by_name() {
        let netlist = ".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n";
        assert!(has_cell(netlist, KIT_FLOP).is_ok());
        let text = has_cell(netlist, "nokit").unwrap_err().to_string();
        assert!(text.contains("no cell nokit"), "{text}");
        assert!(kit_netlist(Path::new("/nonexistent/nokit")).is_err());
    }

    fn spread(rise: f64, fall: f64) -> Spread {
        Spread { rise, fall }
    }

    #[test]
    fn the_ratios_take_each_launcher_s_worse_polarity() {
        let race = Race { ours: spread(2e-12, 3e-12), ours_mean: 0.6e-9, kit: spread(12e-12, 6e-12), kit_mean: 1.8e-9 };
        assert!((race.ratio() - 0.25).abs() < 1e-12);
        assert!((race.per_delay_ratio() - 0.75).abs() < 1e-12);
        let swapped = Race { ours: spread(3e-12, 2e-12), kit: spread(6e-12, 12e-12), ..race };
        assert!((swapped.ratio() - 0.25).abs() < 1e-12);
        assert!((swapped.per_delay_ratio() - 0.75).abs() < 1e-12);
    }

    #[test]
    fn the_report_prints_every_figure() {
        let race = Race { ours: spread(2e-12, 3e-12), ours_mean: 0.6e-9, kit: spread(12e-12, 6e-12), kit_mean: 1.8e-9 };
        let text = report(&Figures { toggle: race, rated: spread(4e-12, 1e-12), rated_mean: 0.8e-9, prbs: race }).unwrap();
        for name in ["spread_ps = 3.0", "kit_spread_ps = 1.2", "jitter_ratio = 2.5", "jitter_per_delay_ratio = 7.5", "rated_load_spread_ps = 4.0", "prbs_spread_ps", "kit_prbs_spread_ps"] {
            assert!(text.contains(name), "{name} in {text}");
        }
    }

    #[test]
    fn the_circuit_names_both_launchers_and_the_ripple() {
        let s = schedule(&toggling());
        let deck = circuit(Path::new("header.spice"), Path::new("cells.spice"), Path::new("kit.spice"), &s, "toggle");
        assert!(deck.contains("sin({vdd} 0.03 1.3e7)"), "{deck}");
        assert!(deck.contains("x1 d clk rst pad vdd vss shodfr_bt"));
        assert!(deck.contains("xflop q qn clk d rst vdd vss sg13g2_dfrbp_1"));
        assert!(deck.contains("xbuffer z q vss vdd vss sg13g2_ebufn_2"));
        assert!(deck.contains(".include cells.spice"));
    }
}
