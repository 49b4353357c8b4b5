use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::circuit::{self, Circuit, StageSizes};
use crate::corner::{self, Corner};
use crate::sizing::{self, Bench, Edges, Fits};
use crate::spice;

pub struct StudyOptions {
    pub out: PathBuf,
    pub tristate: bool,
    pub n_width: u32,
    pub workers: usize,
    pub rounds: usize,
}

pub const RATED_LOAD_NX1: f64 = 0.5e-12;
// the ballast is the shortest that keeps Qb this far under 3 mA
pub const IC_TARGET: f64 = 2.7e-3;
const BALLAST_RANGE_UM: (u32, u32) = (2, 30);
const CENTRED: f64 = 0.5e-12;

fn round_width(w_nm: f64) -> u32 {
    // fingers of at most 1 um, each a whole number of 10 nm
    let w = w_nm.max(300.0);
    let fingers = (w / 1000.0).ceil();
    ((w / fingers / 10.0).round() * 10.0 * fingers) as u32
}

// The family of sizes that the study moves through: N2 and Na set the scale,
// the buffer follows it, P1 = Pb and the clamp chain's skew are the knobs.
pub fn scaled(n_width: u32) -> StageSizes {
    let n = n_width as f64;
    StageSizes {
        p1: round_width(2.0 * n),
        pb: round_width(2.0 * n),
        n1: 2000,
        n2: round_width(n),
        n3: 2000,
        na: round_width(n),
        d1p: 2000,
        d1n: 2000,
        d2p: round_width(n / 2.0),
        d2n: round_width(n / 2.0),
        front_p: round_width(0.3 * n),
        front_n: round_width(0.15 * n),
        drive_p: round_width(n),
        drive_n: round_width(n / 2.0),
        ballast_l: 9000,
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Knobs {
    pub p_width: f64, // nm, P1 and Pb
    pub skew: f64,    // log2 of the second inverter's pull-up over pull-down strength
}

pub fn apply(base: &StageSizes, knobs: &Knobs) -> StageSizes {
    let d2 = ((base.d2p as f64) * (base.d2n as f64)).sqrt();
    StageSizes {
        p1: round_width(knobs.p_width),
        pb: round_width(knobs.p_width),
        d2p: round_width(d2 * 2f64.powf(knobs.skew / 2.0)),
        d2n: round_width(d2 * 2f64.powf(-knobs.skew / 2.0)),
        ..*base
    }
}

fn cell(tristate: bool, sizes: &StageSizes) -> Result<Circuit> {
    circuit::build_sized(sizing::stage_cell(tristate), &sizing::stage_options(tristate), sizes)
}

fn edges_of(
    dir: &Path,
    points: &[(StageSizes, Corner)],
    tristate: bool,
    slew: f64,
    workers: usize,
    netlist: Option<&Path>,
) -> Result<Vec<Edges>> {
    let mut decks = vec![];
    for (k, (sizes, corner)) in points.iter().enumerate() {
        let c = cell(tristate, sizes)?;
        let bench = Bench { circuit: &c, input: "A", cl: RATED_LOAD_NX1, slew, delays: true, netlist };
        let folder = dir.join(format!("{k:02}_{}_{}", corner.name, corner.temp));
        decks.push((folder, sizing::edge_deck(&bench, corner)));
    }
    let runs = sizing::run_all(decks, workers)?;
    runs.iter()
        .zip(points)
        .map(|(m, (_, corner))| sizing::edges_from(m, corner.vdd, RATED_LOAD_NX1))
        .collect()
}

pub fn worst_qb_peak(edges: &[Edges]) -> Result<f64> {
    edges.iter().map(|e| e.icb_peak).reduce(f64::max).ok_or_else(|| anyhow!("no stress point was run"))
}

// BALLAST
// The shortest rsil, in whole micrometres, that keeps Qb's peak at or under
// the target at every stress point; found by bisection on the length.
fn choose_ballast(dir: &Path, base: &StageSizes, tristate: bool, workers: usize, log: &mut String) -> Result<u32> {
    let worst = |length_um: u32| -> Result<f64> {
        let sizes = StageSizes { ballast_l: length_um * 1000, ..*base };
        let points: Vec<(StageSizes, Corner)> = corner::soa_points().into_iter().map(|c| (sizes, c)).collect();
        let edges = edges_of(&dir.join(format!("l{length_um}")), &points, tristate, sizing::SOA_SLEW, workers, None)?;
        worst_qb_peak(&edges)
    };
    let (mut short, mut long) = BALLAST_RANGE_UM;
    let peak_long = worst(long)?;
    writeln!(log, "| {long} | {:.2} |", peak_long * 1e3).unwrap();
    if peak_long > IC_TARGET {
        bail!("even {long} um of rsil leaves Qb at {:.2} mA", peak_long * 1e3);
    }
    while long - short > 1 {
        let middle = (short + long) / 2;
        let peak = worst(middle)?;
        writeln!(log, "| {middle} | {:.2} |", peak * 1e3).unwrap();
        if peak <= IC_TARGET {
            long = middle;
        } else {
            short = middle;
        }
    }
    Ok(long)
}

// BALANCE
// The two knobs move the typ and slow mismatch almost together, so both cannot
// be zeroed with a P width the slice can hold. For each skew of the clamp
// chain the P width is found (secant steps) that puts typ and slow
// symmetrically about zero; the skew with the smaller spread wins, and the
// faster of two within a picosecond.

pub const SKEWS: [f64; 5] = [-1.5, -0.75, 0.0, 0.75, 1.5];
const P_RANGE: (f64, f64) = (1.0, 3.5); // P1 over N2

#[derive(Clone, Copy, Debug)]
pub struct Balanced {
    pub knobs: Knobs,
    pub typ: Edges,
    pub slow: Edges,
}

impl Balanced {
    pub fn worst(&self) -> f64 {
        self.typ.mismatch().abs().max(self.slow.mismatch().abs())
    }

    fn centre(&self) -> f64 {
        (self.typ.mismatch() + self.slow.mismatch()) / 2.0
    }
}

pub fn pick(candidates: &[Balanced]) -> Option<Balanced> {
    let mut best: Option<Balanced> = None;
    for c in candidates {
        best = match best {
            None => Some(*c),
            Some(b) => {
                let clearly_better = c.worst() < b.worst() - 1e-12;
                let as_good_and_faster = (c.worst() - b.worst()).abs() <= 1e-12 && c.typ.slower() < b.typ.slower();
                Some(if clearly_better || as_good_and_faster { *c } else { b })
            }
        };
    }
    best
}

fn balance(dir: &Path, base: &StageSizes, start_width: f64, tristate: bool, options: &StudyOptions, log: &mut String) -> Result<Balanced> {
    let corners = [corner::TYP, corner::SLOW];
    let (lo, hi) = (P_RANGE.0 * base.n2 as f64, P_RANGE.1 * base.n2 as f64);
    // per skew: the last two widths and their centre mismatch
    let mut history: Vec<Vec<(f64, Balanced)>> = vec![vec![]; SKEWS.len()];
    let mut widths: Vec<Option<f64>> = vec![Some(start_width.clamp(lo, hi)); SKEWS.len()];
    for round in 0..options.rounds {
        let active: Vec<usize> = (0..SKEWS.len()).filter(|&k| widths[k].is_some()).collect();
        if active.is_empty() {
            break;
        }
        let mut points = vec![];
        for &k in &active {
            let knobs = Knobs { p_width: widths[k].unwrap(), skew: SKEWS[k] };
            for c in &corners {
                points.push((apply(base, &knobs), *c));
            }
        }
        let edges = edges_of(&dir.join(format!("round{round}")), &points, tristate, sizing::CLOCK_SLEW, options.workers, None)?;
        for (n, &k) in active.iter().enumerate() {
            let knobs = Knobs { p_width: widths[k].unwrap(), skew: SKEWS[k] };
            let result = Balanced { knobs, typ: edges[2 * n], slow: edges[2 * n + 1] };
            writeln!(
                log,
                "| {round} | {:.2} | {:.0} | {} | {} |",
                knobs.skew,
                knobs.p_width,
                sizing::ps(result.typ.mismatch()),
                sizing::ps(result.slow.mismatch())
            )
            .unwrap();
            history[k].push((knobs.p_width, result));
            widths[k] = next_width(&history[k], lo, hi);
        }
    }
    let finals: Vec<Balanced> = history
        .iter()
        .filter_map(|h| h.iter().map(|(_, b)| *b).min_by(|a, b| a.centre().abs().total_cmp(&b.centre().abs())))
        .collect();
    pick(&finals).ok_or_else(|| anyhow!("the balance ran no round"))
}

// The next P width for one skew, or None once centred or pinned at a bound. A wider P speeds the rise, so the centre
// mismatch falls as the width grows.
fn next_width(history: &[(f64, Balanced)], lo: f64, hi: f64) -> Option<f64> {
    let (w1, b1) = history.last()?;
    let centre1 = b1.centre();
    if centre1.abs() < CENTRED {
        return None;
    }
    let next = match history.len() {
        1 => w1 * if centre1 > 0.0 { 1.15 } else { 0.87 },
        n => {
            let (w0, b0) = &history[n - 2];
            let slope = (centre1 - b0.centre()) / (w1 - w0);
            if slope >= 0.0 || !slope.is_finite() {
                w1 * if centre1 > 0.0 { 1.15 } else { 0.87 }
            } else {
                w1 - centre1 / slope
            }
        }
    };
    // a step smaller than one 10 nm notch per finger cannot change the cell
    let next = next.clamp(lo, hi);
    if (round_width(next) as f64 - round_width(*w1) as f64).abs() < 1.0 {
        None
    } else {
        Some(next)
    }
}

// THE STUDY

fn fit_table(fits: &[Fits]) -> String {
    let mut out = String::new();
    writeln!(out, "| Corner | K'n (µA/V²) | VTn (V) | fit error n | K'p (µA/V²) | VTp (V) | fit error p | VBE at 1 mA (V) | βF |").unwrap();
    writeln!(out, "|---|---|---|---|---|---|---|---|---|").unwrap();
    for f in fits {
        writeln!(
            out,
            "| {} | {:.1} | {:.3} | {:.0} % | {:.1} | {:.3} | {:.0} % | {:.3} | {:.0} |",
            f.corner.label(),
            f.nmos.k * 1e6,
            f.nmos.vt,
            f.nmos.worst_error * 100.0,
            f.pmos.k * 1e6,
            f.pmos.vt,
            f.pmos.worst_error * 100.0,
            f.vbe,
            f.beta
        )
        .unwrap();
    }
    out
}

pub fn run(options: &StudyOptions) -> Result<String> {
    let out = &options.out;
    std::fs::create_dir_all(out).with_context(|| format!("cannot create {}", out.display()))?;
    let mut report = String::new();
    let cell_name = sizing::stage_cell(options.tristate);
    let tristate = if options.tristate { " --tristate" } else { "" };
    writeln!(
        report,
        "<!-- Generated by shoreflop size{tristate} --n-width {} --rounds {}; edit the generator, not this file. -->\n",
        options.n_width, options.rounds
    )
    .unwrap();
    writeln!(report, "# Sizing run of {cell_name}, N2 = Na = {} µm\n", options.n_width as f64 / 1000.0).unwrap();

    // FITS
    let mut fits = vec![];
    for c in corner::ALL {
        fits.push(sizing::fit_corner(&out.join("fit").join(c.name), &c)?);
    }
    writeln!(report, "## Square-law fits and HBT\n\n{}", fit_table(&fits)).unwrap();

    let save = |report: &String| std::fs::write(out.join("report.md"), report);
    save(&report)?;

    // BALLAST
    let mut base = scaled(options.n_width);
    let mut ballast_log = String::from("| rsil length (µm) | worst Qb peak (mA) |\n|---|---|\n");
    let length = choose_ballast(&out.join("ballast"), &base, options.tristate, options.workers, &mut ballast_log)?;
    base.ballast_l = length * 1000;
    writeln!(report, "## Ballast\n\nTarget {:.1} mA at every stress point.\n\n{ballast_log}\nChosen: {length} µm.\n", IC_TARGET * 1e3)
        .unwrap();

    save(&report)?;

    // MODEL
    let typ = &fits[0];
    let (t_na, t_pb) = sizing::clamp_delays(&out.join("chain"), &base, &corner::TYP)?;
    let r_ballast = sizing::rsil_ohms(&corner::TYP, circuit::BALLAST_W, base.ballast_l);
    let model_p = sizing::balance_by_model(typ, &base, RATED_LOAD_NX1, r_ballast, t_na, t_pb)?;
    let model_sizes = StageSizes { p1: model_p, pb: model_p, ..base };
    let comparison = sizing::compare(&out.join("prediction"), typ, &model_sizes, RATED_LOAD_NX1)?;
    let (predicted, simulated) = (comparison.predicted, comparison.simulated);
    writeln!(report, "## Equations against ngspice\n").unwrap();
    writeln!(
        report,
        "Clamp delays of the chain alone at typ: Na on after {} ps, Pb on after {} ps. Ballast {:.0} Ω.\n",
        sizing::ps(comparison.t_na),
        sizing::ps(comparison.t_pb),
        comparison.r_ballast
    )
    .unwrap();
    writeln!(report, "Brackets at typ: VDD − VBE − VTn = {:.3} V (Qa), VDD − VBE − VTp = {:.3} V (Qb).\n", predicted.bracket_fall, predicted.bracket_rise).unwrap();
    writeln!(report, "Balance by the equations: P1 = Pb = {:.2} µm, W/L of P1 over N2 = {:.2} (textbook 2.5).\n", model_p as f64 / 1000.0, model_p as f64 / base.n2 as f64).unwrap();
    writeln!(report, "| Edge, bare stage at typ, step input | Equations (ps) | ngspice (ps) | Ratio |").unwrap();
    writeln!(report, "|---|---|---|---|").unwrap();
    writeln!(report, "| tPHL | {} | {} | {:.2} |", sizing::ps(predicted.tphl), sizing::ps(simulated.tphl), predicted.tphl / simulated.tphl).unwrap();
    writeln!(report, "| tPLH | {} | {} | {:.2} |\n", sizing::ps(predicted.tplh), sizing::ps(simulated.tplh), predicted.tplh / simulated.tplh).unwrap();

    save(&report)?;

    // BALANCE
    let mut balance_log = String::from("| Round | skew | P1 = Pb (nm) | mismatch typ (ps) | mismatch slow (ps) |\n|---|---|---|---|---|\n");
    let balanced = balance(&out.join("balance"), &base, model_p as f64, options.tristate, options, &mut balance_log)?;
    let sizes = apply(&base, &balanced.knobs);
    writeln!(report, "## Balance over typ and slow\n\nWhole cell, {} ps input slew, rated load.\n\n{balance_log}", sizing::ps(sizing::CLOCK_SLEW)).unwrap();
    writeln!(report, "Result: `{}`\n", sizing::sizes_literal(&sizes)).unwrap();
    writeln!(report, "W/L of P1 over N2: {:.2} (textbook 2.5, context only).\n", sizes.p1 as f64 / sizes.n2 as f64).unwrap();

    save(&report)?;

    // CORNER SWEEP AND STRESS POINTS
    report += &sweep(&out.join("final"), &sizes, options, None)?;

    save(&report)?;

    // REFERENCE INVERTER
    writeln!(report, "\n## The inverter of Fig. 10.23 at 1.2 V\n").unwrap();
    writeln!(report, "{}", reference(&out.join("reference"), &sizes)?).unwrap();

    let count = |n: &std::sync::atomic::AtomicU64| n.load(std::sync::atomic::Ordering::SeqCst);
    writeln!(report, "The run took {} transients with {} time points in all.", count(&sizing::TRANSIENTS), count(&sizing::POINTS)).unwrap();
    std::fs::write(out.join("report.md"), &report)?;
    Ok(report)
}

// The corner sweep and the Qb peaks at the stress points, on the schematic or
// on an extracted netlist of the same cell, with the kit's buffer beside it.
fn sweep(dir: &Path, sizes: &StageSizes, options: &StudyOptions, netlist: Option<&Path>) -> Result<String> {
    let mut report = String::new();
    let points: Vec<(StageSizes, Corner)> = corner::ALL.iter().map(|c| (*sizes, *c)).collect();
    let edges = edges_of(&dir.join("sweep"), &points, options.tristate, sizing::CLOCK_SLEW, options.workers, netlist)?;
    let kit_decks: Vec<(PathBuf, String)> = corner::ALL
        .iter()
        .map(|c| (dir.join("kit").join(c.name), sizing::kit_buffer_deck(c, RATED_LOAD_NX1, sizing::CLOCK_SLEW)))
        .collect();
    let kit = sizing::run_all(kit_decks, options.workers)?;
    writeln!(report, "## Corner sweep\n").unwrap();
    writeln!(report, "{} ps input slew, {:.1} pF.\n", sizing::ps(sizing::CLOCK_SLEW), RATED_LOAD_NX1 * 1e12).unwrap();
    writeln!(report, "| Corner | tPHL (ps) | tPLH (ps) | mismatch (ps) | Qa share of the fall | Qb share of the rise | sg13g2_buf_16 slower edge (ps) |").unwrap();
    writeln!(report, "|---|---|---|---|---|---|---|").unwrap();
    for (((_, c), e), k) in points.iter().zip(&edges).zip(&kit) {
        spice::positive(k, &["tphl", "tplh"])?;
        writeln!(
            report,
            "| {} | {} | {} | {:+.1} | {:.3} | {:.3} | {} |",
            c.label(),
            sizing::ps(e.tphl),
            sizing::ps(e.tplh),
            e.mismatch() * 1e12,
            e.qa_share,
            e.qb_share,
            sizing::ps(k.measures["tphl"].max(k.measures["tplh"]))
        )
        .unwrap();
    }
    let points: Vec<(StageSizes, Corner)> = corner::soa_points().into_iter().map(|c| (*sizes, c)).collect();
    let stress = edges_of(&dir.join("soa"), &points, options.tristate, sizing::SOA_SLEW, options.workers, netlist)?;
    writeln!(report, "\n## Qb peak at the stress points\n\n{} ps input slew.\n", sizing::ps(sizing::SOA_SLEW)).unwrap();
    writeln!(report, "| Point | Qb peak (mA) | Qa peak (mA) |\n|---|---|---|").unwrap();
    for ((_, c), e) in points.iter().zip(&stress) {
        writeln!(report, "| {} {} | {:.2} | {:.3} |", c.label(), c.mos, e.icb_peak * 1e3, e.ica_peak * 1e3).unwrap();
    }
    Ok(report)
}

// The cell as drawn: the same sweep on its extracted netlist.
pub fn check_extracted(options: &StudyOptions, netlist: &Path) -> Result<String> {
    let name = sizing::stage_cell(options.tristate);
    let netlist = std::fs::canonicalize(netlist).with_context(|| format!("cannot find {}", netlist.display()))?;
    let tristate = if options.tristate { " --tristate" } else { "" };
    let mut report = format!("<!-- Generated by shoreflop size{tristate} --extracted; edit the generator, not this file. -->\n\n");
    report += &format!("# Extracted {name}\n\nThe netlist that signoff extract writes, with the sizes of the cell table.\n\n");
    let sizes = circuit::sizes_for(crate::library::Drive::Nx1, options.tristate)?;
    report += &sweep(&options.out, &sizes, options, Some(&netlist))?;
    std::fs::create_dir_all(&options.out)?;
    std::fs::write(options.out.join("report.md"), &report)?;
    Ok(report)
}

// VOH and VOL with no load (DC sweep) and at the rated load, 6.9 ns after
// each edge, at typ.
fn reference(dir: &Path, sizes: &StageSizes) -> Result<String> {
    let c = circuit::reference_inverter(sizes);
    let typ = corner::TYP;
    let mut dc = format!("* reference inverter, transfer\n{}", typ.header());
    dc += &c.spice();
    writeln!(dc, "VDD vdd 0 {{vdd}}\nVIN in 0 0\nX1 in y vdd 0 reference_inverter\n.dc VIN 0 {} 0.01", typ.vdd).unwrap();
    writeln!(dc, ".meas dc voh find v(y) at=0\n.meas dc vol find v(y) at={}\n.end", typ.vdd).unwrap();
    let bench = Bench { circuit: &c, input: "A", cl: RATED_LOAD_NX1, slew: sizing::CLOCK_SLEW, delays: false, netlist: None };
    let runs = sizing::run_all(vec![(dir.join("dc"), dc), (dir.join("tran"), sizing::edge_deck(&bench, &typ))], 2)?;
    let value = |k: usize, name: &str| -> Result<f64> {
        runs[k].measures.get(name).copied().ok_or_else(|| anyhow!("the reference bench printed no {name}"))
    };
    let (voh_dc, vol_dc) = (value(0, "voh")?, value(0, "vol")?);
    let (voh, vol) = (value(1, "y_high")?, value(1, "y_low")?);
    let mut out = String::new();
    writeln!(out, "| Load | VOH (V) | VOL (V) | Swing (V) | Swing over VDD |").unwrap();
    writeln!(out, "|---|---|---|---|---|").unwrap();
    writeln!(out, "| none (DC sweep) | {voh_dc:.3} | {vol_dc:.3} | {:.3} | {:.2} |", voh_dc - vol_dc, (voh_dc - vol_dc) / typ.vdd).unwrap();
    writeln!(out, "| {:.1} pF, 6.9 ns after the edge | {voh:.3} | {vol:.3} | {:.3} | {:.2} |", RATED_LOAD_NX1 * 1e12, voh - vol, (voh - vol) / typ.vdd).unwrap();
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn widths_round_to_whole_fingers_of_ten_nanometres() {
        assert_eq!(round_width(20000.0), 20000);
        assert_eq!(round_width(20333.0), 20370);
        assert_eq!(round_width(150.0), 300);
        let w = round_width(7777.0);
        let fingers = w.div_ceil(1000);
        assert_eq!(w % (fingers * 10), 0);
    }

    fn edges(tphl_ps: f64, tplh_ps: f64) -> Edges {
        Edges { tphl: tphl_ps * 1e-12, tplh: tplh_ps * 1e-12, qa_share: 0.0, qb_share: 0.2, icb_peak: 2e-3, ica_peak: 0.0 }
    }

    fn balanced(skew: f64, typ: (f64, f64), slow: (f64, f64)) -> Balanced {
        Balanced { knobs: Knobs { p_width: 30000.0, skew }, typ: edges(typ.0, typ.1), slow: edges(slow.0, slow.1) }
    }

    #[test]
    fn the_worst_qb_peak_wins_in_both_orders() {
        let (low, high) = (Edges { icb_peak: 2.1e-3, ..edges(330.0, 330.0) }, Edges { icb_peak: 2.6e-3, ..edges(330.0, 330.0) });
        assert_eq!(worst_qb_peak(&[low, high]).unwrap(), 2.6e-3);
        assert_eq!(worst_qb_peak(&[high, low]).unwrap(), 2.6e-3);
        assert!(worst_qb_peak(&[]).is_err());
    }

    #[test]
    fn the_smaller_spread_wins_in_both_orders() {
        // worst mismatch 6 ps against 9 ps
        let narrow = balanced(0.0, (330.0, 336.0), (480.0, 475.0));
        let wide = balanced(0.75, (320.0, 329.0), (470.0, 462.0));
        for order in [[narrow, wide], [wide, narrow]] {
            assert_eq!(pick(&order).unwrap().knobs.skew, 0.0);
        }
        // equally narrow: the faster one
        let slower = balanced(-0.75, (340.0, 346.0), (490.0, 484.0));
        for order in [[narrow, slower], [slower, narrow]] {
            assert_eq!(pick(&order).unwrap().knobs.skew, 0.0);
        }
        assert!(pick(&[]).is_none());
    }

    #[test]
    fn the_width_steps_toward_the_centre_and_stops() {
        let (lo, hi) = (10000.0, 35000.0);
        // rise slower than fall at both corners: widen P
        let first = [(20000.0, balanced(0.0, (330.0, 350.0), (480.0, 490.0)))];
        assert!(next_width(&first, lo, hi).unwrap() > 20000.0);
        let first = [(20000.0, balanced(0.0, (350.0, 330.0), (490.0, 480.0)))];
        assert!(next_width(&first, lo, hi).unwrap() < 20000.0);
        // a secant from +15 ps at 20 um and -5 ps at 24 um lands at 23 um
        let two = [
            (20000.0, balanced(0.0, (330.0, 345.0), (480.0, 495.0))),
            (24000.0, balanced(0.0, (340.0, 335.0), (490.0, 485.0))),
        ];
        assert!((next_width(&two, lo, hi).unwrap() - 23000.0).abs() < 1.0);
        // centred within half a picosecond
        let done = [(20000.0, balanced(0.0, (330.0, 330.4), (480.0, 480.0)))];
        assert!(next_width(&done, lo, hi).is_none());
        // pinned at the bound
        let pinned = [(35000.0, balanced(0.0, (330.0, 360.0), (480.0, 510.0)))];
        assert!(next_width(&pinned, lo, hi).is_none());
    }

    #[test]
    fn skew_moves_the_two_halves_apart_and_keeps_their_product() {
        let base = scaled(10000);
        let up = apply(&base, &Knobs { p_width: 20000.0, skew: 1.0 });
        assert!(up.d2p > up.d2n);
        let product = (up.d2p as f64 * up.d2n as f64).sqrt();
        assert!((product - 5000.0).abs() < 100.0);
        let down = apply(&base, &Knobs { p_width: 20000.0, skew: -1.0 });
        assert!(down.d2p < down.d2n);
    }
}
