use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{anyhow, bail, Context, Result};

use crate::circuit::{self, StageSizes};
use crate::corner::{self, Corner};
use crate::devices::{self, DeviceTable};
use crate::library::{Drive, FlipFlop, Options, Stage};
use crate::sym::SymFile;
use crate::study::IC_TARGET;
use crate::{char, gen, layout, sizing, spice, template};

// The stage of a registered cell is balanced on its extracted layout: the
// flip-flop's own rise/fall difference and the wiring of the shared slice move
// the balance by tens of picoseconds, which the schematic does not show. Each
// candidate is generated, routed and extracted in its own folder.

pub const CELL: &str = "shodfr_bt";
const LOAD: f64 = 1e-12;
const CLOCK_SLEW: f64 = sizing::CLOCK_SLEW;
const STEP: f64 = 5e-12;
const LAUNCH_RISE: f64 = 5e-9; // CLK edge that stores 1
const LAUNCH_FALL: f64 = 15e-9; // and 0
const STOP: f64 = 25e-9;

// CANDIDATES
// The knobs: the NMOS of the output inverter that the slave drives (O1 in shdfr,
// B1 here), the pull-up of the clamp chain's second inverter, and the ballast.

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Candidate {
    pub front_n: u32,
    pub d2p: u32,
    pub ballast_l: u32,
}

impl Candidate {
    pub fn name(&self) -> String {
        format!("o{}_d{}_b{}", self.front_n, self.d2p, self.ballast_l)
    }

    pub fn sizes(&self, base: &StageSizes) -> StageSizes {
        StageSizes { front_n: self.front_n, d2p: self.d2p, ballast_l: self.ballast_l, ..*base }
    }
}

pub fn grid() -> Vec<Candidate> {
    let mut out = vec![];
    for front_n in [1400, 1500, 1600, 1700] {
        for d2p in [7000, 7500, 8000] {
            for ballast_l in [4000, 4500] {
                out.push(Candidate { front_n, d2p, ballast_l });
            }
        }
    }
    out
}

fn options() -> Options {
    Options { flip_flop: Some(FlipFlop::Dfr), stage: Stage::Inv, tristate: false, drive: Some(Drive::Nx2) }
}

// LAYOUT
// gen, route and signoff extract, as the Makefile runs them, into the candidate's folder

const EXTRACT_CONFIG: &str = r#"kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ"
process = "tt"
vdd = 1.2
temp = 25

[library]
cells = ["shodfr_bt"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}/{cell}.cdl"
row = false

[[cell]]
name = "shodfr_bt"
ports = "D CLK RESET_B PAD VDD VSS"
"#;

pub fn extracted(dir: &Path, sizes: &StageSizes, table: &DeviceTable, devices_gds: &Path) -> Result<PathBuf> {
    let root = std::env::var("PDK_ROOT").map_err(|_| anyhow!("PDK_ROOT is not set"))?;
    let template = template::load(Path::new(&root), template::KIT)?;
    let mut circuit = circuit::build_sized(CELL, &options(), sizes)?;
    let sym = gen::floorplan(&mut circuit, &template, table)?;
    circuit.check()?;

    let views = dir.join("cells").join(CELL);
    std::fs::create_dir_all(&views).with_context(|| format!("cannot create {}", views.display()))?;
    let sym_path = views.join(format!("{CELL}.sym"));
    let power = gen::power_lines(&circuit);
    gen::check_landings(&sym, &power, table)?;
    std::fs::write(&sym_path, SymFile { sym, power }.write())?;
    std::fs::write(views.join(format!("{CELL}.cdl")), circuit.cdl())?;
    layout::route_cell(&sym_path, table, devices_gds, &dir.join("build/gds"))?;

    std::fs::create_dir_all(dir.join("signoff"))?;
    std::fs::write(dir.join("signoff/size.toml"), EXTRACT_CONFIG)?;
    let output = Command::new("signoff")
        .args(["extract", "signoff/size.toml", CELL])
        .current_dir(dir)
        .output()
        .with_context(|| format!("cannot run signoff extract in {}", dir.display()))?;
    let netlist = dir.join("build/extracted").join(format!("{CELL}.spice"));
    if !output.status.success() || !netlist.exists() {
        bail!(
            "signoff extract failed in {}: {}{}",
            dir.display(),
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
    }
    Ok(std::fs::canonicalize(netlist)?)
}

// BENCH
// RESET_B releases, CLK stores 1 and then 0; clock-to-pad of each PAD edge

fn ramp(from: f64, to: f64, at: f64) -> String {
    let full = CLOCK_SLEW / 0.6;
    format!("{at:e} {from} {:e} {to}", at + full)
}

pub fn deck(netlist: &Path, corner: &Corner) -> String {
    let vdd = corner.vdd;
    let half = vdd / 2.0;
    let mut deck = char::deck_head(&format!("{CELL} clock to pad at {}", corner.label()), corner, netlist);
    deck += ".option acct\n";
    writeln!(deck, "vrst rst 0 pwl(0 0 {})", ramp(0.0, vdd, 0.5e-9)).unwrap();
    writeln!(deck, "vd d 0 pwl(0 0 {} {})", ramp(0.0, vdd, 1e-9), ramp(vdd, 0.0, 11e-9)).unwrap();
    let mut clock = String::from("0 0");
    for (rise, fall) in [(LAUNCH_RISE, LAUNCH_RISE + 5e-9), (LAUNCH_FALL, LAUNCH_FALL + 5e-9)] {
        clock += &format!(" {} {}", ramp(0.0, vdd, rise), ramp(vdd, 0.0, fall));
    }
    writeln!(deck, "vclk clk 0 pwl({clock})").unwrap();
    writeln!(deck, "x1 d clk rst pad vdd vss {CELL}").unwrap();
    writeln!(deck, "cl pad 0 {LOAD:e}").unwrap();
    let qb = "@q.x1.xqqb.qnpn13g2[ic]";
    writeln!(deck, ".save v(pad) v(clk) {qb}").unwrap();
    writeln!(deck, ".tran {STEP:e} {STOP:e}").unwrap();
    writeln!(deck, ".meas tran tplh trig v(clk) val={half} rise=1 targ v(pad) val={half} rise=1").unwrap();
    writeln!(deck, ".meas tran tphl trig v(clk) val={half} rise=2 targ v(pad) val={half} fall=1").unwrap();
    writeln!(deck, ".meas tran icb_peak max {qb} from={LAUNCH_RISE:e} to={STOP:e}").unwrap();
    writeln!(deck, ".meas tran pad_high find v(pad) at={:e}", LAUNCH_FALL - 0.1e-9).unwrap();
    writeln!(deck, ".meas tran pad_low find v(pad) at={:e}", STOP - 0.1e-9).unwrap();
    deck += ".end\n";
    deck
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Launch {
    pub tplh: f64,
    pub tphl: f64,
    pub icb_peak: f64,
}

impl Launch {
    pub fn mismatch(&self) -> f64 {
        self.tplh - self.tphl
    }
}

pub fn launch_from(run: &spice::Run, vdd: f64) -> Result<Launch> {
    spice::positive(run, &["tplh", "tphl", "icb_peak"])?;
    let get = |name: &str| run.measures.get(name).copied().ok_or_else(|| anyhow!("the launch bench printed no {name}"));
    let (high, low) = (get("pad_high")?, get("pad_low")?);
    if high < 0.9 * vdd || low > 0.1 * vdd {
        bail!("PAD settled at {high} V and {low} V, short of the rails");
    }
    Ok(Launch { tplh: get("tplh")?, tphl: get("tphl")?, icb_peak: get("icb_peak")? })
}

// PICK
// Qb under the study's current target at every stress point first, then the
// smaller worst mismatch of typ and slow, then the faster typ.

#[derive(Clone, Debug)]
pub struct Outcome {
    pub candidate: Candidate,
    pub corners: Vec<(Corner, Launch)>, // typ, slow, then the rest
    pub qb_per_emitter: f64,
    pub failure: Option<String>,
}

impl Outcome {
    pub fn worst_balance(&self) -> f64 {
        self.corners.iter().take(2).map(|(_, l)| l.mismatch().abs()).fold(0.0, f64::max)
    }

    fn typ_slower(&self) -> f64 {
        self.corners.first().map_or(f64::INFINITY, |(_, l)| l.tplh.max(l.tphl))
    }
}

pub fn pick(outcomes: &[Outcome]) -> Option<&Outcome> {
    outcomes
        .iter()
        .filter(|o| o.failure.is_none() && o.qb_per_emitter <= IC_TARGET)
        .min_by(|a, b| {
            let balance = a.worst_balance() - b.worst_balance();
            if balance.abs() > 1e-13 {
                balance.total_cmp(&0.0)
            } else {
                a.typ_slower().total_cmp(&b.typ_slower())
            }
        })
}

// THE STUDY

// The candidates' own access cells, built by scripts/devices.py as make devices does
fn device_cells(out: &Path, candidates: &[Candidate], base: &StageSizes) -> Result<PathBuf> {
    let mut all = std::collections::BTreeSet::new();
    for candidate in candidates {
        all.extend(circuit::build_sized(CELL, &options(), &candidate.sizes(base))?.variants());
    }
    all.extend([circuit::DECAP_N, circuit::DECAP_P, circuit::TIE_N, circuit::TIE_P]);
    let dir = out.join("devices");
    std::fs::create_dir_all(&dir)?;
    let list: Vec<_> = all.into_iter().collect();
    std::fs::write(dir.join("variants.json"), devices::variants_json(&list))?;
    let status = Command::new("klayout")
        .args(["-zz", "-r", "scripts/devices.py", "-rd"])
        .arg(format!("variants={}", dir.join("variants.json").display()))
        .arg("-rd")
        .arg(format!("out={}", dir.display()))
        .stdout(std::process::Stdio::null())
        .status()
        .context("cannot run klayout for the access cells")?;
    if !status.success() || !dir.join("devices.json").exists() {
        bail!("scripts/devices.py failed for the candidates' access cells ({status})");
    }
    Ok(dir)
}

pub fn run(out: &Path, candidates: &[Candidate], workers: usize) -> Result<String> {
    std::fs::create_dir_all(out).with_context(|| format!("cannot create {}", out.display()))?;
    let base = circuit::sizes_for(Drive::Nx2, false)?;
    let devices_dir = device_cells(out, candidates, &base)?;
    let table = DeviceTable::load(&devices_dir.join("devices.json"))?;
    let timing = [corner::TYP, corner::SLOW, Corner { temp: 125.0, ..corner::FAST }, corner::FAST, corner::SLOW_COLD];
    let stress = corner::soa_points();

    // a candidate that cannot be laid out is reported as failed, like a failed run
    let corners: Vec<Corner> = timing.iter().chain(&stress).copied().collect();
    let mut laid_out = vec![];
    let mut outcomes = vec![];
    for candidate in candidates {
        let dir = out.join(candidate.name());
        match extracted(&dir, &candidate.sizes(&base), &table, &devices_dir.join("devices.gds")) {
            Ok(netlist) => laid_out.push((*candidate, netlist)),
            Err(error) => {
                let first = format!("{error:#}").lines().next().unwrap_or_default().to_string();
                outcomes.push(Outcome { candidate: *candidate, corners: vec![], qb_per_emitter: f64::NAN, failure: Some(format!("layout: {first}")) });
            }
        }
    }
    let mut decks = vec![];
    for (candidate, netlist) in &laid_out {
        for (k, c) in corners.iter().enumerate() {
            decks.push((out.join(candidate.name()).join(format!("run{k:02}_{}_{}", c.name, c.temp)), deck(netlist, c)));
        }
    }
    let runs = sizing::run_each(decks, workers);
    for (n, (candidate, _)) in laid_out.iter().enumerate() {
        outcomes.push(outcome(*candidate, &corners, timing.len(), &runs[n * corners.len()..(n + 1) * corners.len()]));
    }
    outcomes.sort_by_key(|o| (o.candidate.front_n, o.candidate.d2p, o.candidate.ballast_l));
    let chosen = pick(&outcomes).ok_or_else(|| anyhow!("no candidate ran every point and kept Qb under {:.1} mA per emitter", IC_TARGET * 1e3))?;
    let count = |n: &std::sync::atomic::AtomicU64| n.load(std::sync::atomic::Ordering::SeqCst);
    let mut text = report(&outcomes, chosen, &timing);
    writeln!(text, "\nThe run took {} transients with {} time points in all.", count(&sizing::TRANSIENTS), count(&sizing::POINTS)).unwrap();
    Ok(text)
}

// A candidate with a run that failed is reported with the first failure and
// never picked.
pub fn outcome(candidate: Candidate, corners: &[Corner], timing: usize, runs: &[Result<spice::Run>]) -> Outcome {
    let mut launches = vec![];
    for (c, run) in corners.iter().zip(runs) {
        match run.as_ref().map_err(|e| anyhow!("{e:#}")).and_then(|run| launch_from(run, c.vdd)) {
            Ok(launch) => launches.push(launch),
            Err(error) => {
                let first = format!("{error:#}").lines().next().unwrap_or_default().to_string();
                return Outcome { candidate, corners: vec![], qb_per_emitter: f64::NAN, failure: Some(format!("{} {} °C: {first}", c.name, c.temp)) };
            }
        }
    }
    let emitters = Drive::Nx2.emitters() as f64;
    let qb = launches[timing..].iter().map(|l| l.icb_peak).fold(0.0, f64::max) / emitters;
    Outcome { candidate, corners: corners[..timing].iter().copied().zip(launches).collect(), qb_per_emitter: qb, failure: None }
}

fn report(outcomes: &[Outcome], chosen: &Outcome, timing: &[Corner]) -> String {
    let mut out = String::from("<!-- Generated by shoreflop size --registered; edit the generator, not this file. -->\n\n");
    writeln!(out, "# Balance of shodfr_bt on its extracted layout\n").unwrap();
    writeln!(
        out,
        "Clock-to-pad into {:.0} pF with {} ps clock slew, rise minus fall. Qb is the worst peak per emitter over the six stress points at 1.32 V. \
Every candidate was generated, routed and extracted by `signoff extract` in its own folder.\n",
        LOAD * 1e12,
        sizing::ps(CLOCK_SLEW)
    )
    .unwrap();
    let mut header = String::from("| O1/B1 NMOS (nm) | D2 pull-up (nm) | ballast (nm) |");
    let mut rule = String::from("|---|---|---|");
    for c in timing {
        header += &format!(" {} {} °C (ps) |", c.name, c.temp);
        rule += "---|";
    }
    writeln!(out, "{header} typ slower edge (ps) | Qb (mA/emitter) |").unwrap();
    writeln!(out, "{rule}---|---|").unwrap();
    for o in outcomes {
        let mut row = format!("| {} | {} | {} |", o.candidate.front_n, o.candidate.d2p, o.candidate.ballast_l);
        if let Some(failure) = &o.failure {
            let reason = failure.replace('|', "/");
            writeln!(out, "{row} run failed at {reason} |{}", " |".repeat(timing.len() + 1)).unwrap();
            continue;
        }
        for (_, l) in &o.corners {
            row += &format!(" {:+.1} |", l.mismatch() * 1e12);
        }
        let typ = &o.corners[0].1;
        writeln!(out, "{row} {} | {:.2} |", sizing::ps(typ.tplh.max(typ.tphl)), o.qb_per_emitter * 1e3).unwrap();
    }
    writeln!(
        out,
        "\nChosen: O1/B1 NMOS {} nm, D2 pull-up {} nm, ballast {} nm (worst of typ and slow {:.1} ps).",
        chosen.candidate.front_n,
        chosen.candidate.d2p,
        chosen.candidate.ballast_l,
        chosen.worst_balance() * 1e12
    )
    .unwrap();
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn outcome(front_n: u32, typ: f64, slow: f64, typ_slower: f64, qb: f64) -> Outcome {
        let launch = |mismatch: f64, slower: f64| Launch { tplh: slower, tphl: slower - mismatch, icb_peak: 0.0 };
        Outcome {
            candidate: Candidate { front_n, d2p: 7500, ballast_l: 4500 },
            corners: vec![(corner::TYP, launch(typ, typ_slower)), (corner::SLOW, launch(slow, 1e-9))],
            qb_per_emitter: qb,
            failure: None,
        }
    }

    #[test]
    fn pick_takes_the_smaller_worst_of_typ_and_slow_in_either_order() {
        let a = outcome(1, 3e-12, -10e-12, 730e-12, 2.4e-3);
        let b = outcome(2, 9e-12, 1e-12, 730e-12, 2.4e-3);
        assert_eq!(pick(&[a.clone(), b.clone()]).unwrap().candidate.front_n, 2);
        assert_eq!(pick(&[b, a]).unwrap().candidate.front_n, 2);
    }

    #[test]
    fn pick_refuses_a_qb_just_past_the_target() {
        let over = outcome(1, 0.0, 0.0, 700e-12, IC_TARGET + 1e-6);
        let under = outcome(2, 15e-12, 15e-12, 700e-12, IC_TARGET);
        assert_eq!(pick(&[over.clone(), under.clone()]).unwrap().candidate.front_n, 2);
        assert_eq!(pick(&[under, over.clone()]).unwrap().candidate.front_n, 2);
        assert!(pick(&[over]).is_none());
    }

    #[test]
    fn a_candidate_with_a_failed_run_is_never_picked() {
        let mut failed = outcome(1, 0.0, 0.0, 700e-12, 2e-3);
        failed.failure = Some("slow 125 °C: timestep too small".into());
        let worse = outcome(2, 15e-12, 15e-12, 700e-12, 2e-3);
        assert_eq!(pick(&[failed.clone(), worse.clone()]).unwrap().candidate.front_n, 2);
        assert_eq!(pick(&[worse, failed.clone()]).unwrap().candidate.front_n, 2);
        assert!(pick(&[failed]).is_none());

        let run = |ok: bool| -> Result<spice::Run> {
            if !ok {
                bail!("ngspice run deck exited with exit status: 1\nmore");
            }
            let pairs = [("tplh", 7.3e-10), ("tphl", 7.2e-10), ("icb_peak", 3e-3), ("pad_high", 1.2), ("pad_low", 0.0)];
            Ok(spice::Run {
                name: "deck".into(),
                dir: PathBuf::new(),
                log: PathBuf::new(),
                measures: pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect(),
                points: Some(1000),
            })
        };
        let candidate = Candidate { front_n: 1600, d2p: 7000, ballast_l: 4500 };
        let corners = [corner::TYP, corner::SLOW];
        let judged = super::outcome(candidate, &corners, 1, &[run(true), run(false)]);
        assert_eq!(judged.failure.as_deref(), Some("slow 125 °C: ngspice run deck exited with exit status: 1"));
        let judged = super::outcome(candidate, &corners, 1, &[run(true), run(true)]);
        assert!(judged.failure.is_none() && (judged.qb_per_emitter - 1.5e-3).abs() < 1e-12);
    }

    #[test]
    fn pick_breaks_a_tie_by_the_faster_typ_edge() {
        let slow = outcome(1, 5e-12, 5e-12, 740e-12, 2e-3);
        let fast = outcome(2, -5e-12, 5e-12, 720e-12, 2e-3);
        assert_eq!(pick(&[slow.clone(), fast.clone()]).unwrap().candidate.front_n, 2);
        assert_eq!(pick(&[fast, slow]).unwrap().candidate.front_n, 2);
    }

    #[test]
    fn launch_needs_both_edges_and_settled_levels() {
        let run = |pairs: &[(&str, f64)]| spice::Run {
            name: "deck".into(),
            dir: PathBuf::new(),
            log: PathBuf::new(),
            measures: pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect(),
            points: Some(1000),
        };
        let good = [("tplh", 7.3e-10), ("tphl", 7.2e-10), ("icb_peak", 3e-3), ("pad_high", 1.2), ("pad_low", 0.0)];
        let launch = launch_from(&run(&good), 1.2).unwrap();
        assert!((launch.mismatch() - 10e-12).abs() < 1e-15);
        assert!(launch_from(&run(&good[1..]), 1.2).is_err());
        let mut stuck = good;
        stuck[3].1 = 1.0;
        assert!(launch_from(&run(&stuck), 1.2).is_err());
    }

    #[test]
    fn deck_launches_a_rise_then_a_fall_from_the_clock() {
        let text = deck(Path::new("/x/shodfr_bt.spice"), &corner::TYP);
        assert!(text.contains("targ v(pad) val=0.6 rise=1"));
        assert!(text.contains("rise=2 targ v(pad) val=0.6 fall=1"));
        assert!(text.contains("x1 d clk rst pad vdd vss shodfr_bt") && text.contains("vvss vss 0 0"));
        assert!(text.contains(".option acct") && text.contains(char::OPTIONS));
        assert!(text.contains("cl pad 0 1e-12"));
    }

    #[test]
    fn grid_holds_the_chosen_sizes() {
        let base = circuit::sizes_for(Drive::Nx2, false).unwrap();
        assert!(grid().iter().any(|c| c.sizes(&base) == base));
    }
}
