use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::circuit::{self, Circuit, StageSizes};
use crate::corner::Corner;
use crate::library::{Drive, Options, Stage};
use crate::spice;

// SQUARE LAW
// Id = K (Vgs - VT)^2, fitted as a straight line through sqrt(Id) against Vgs
// over the upper part of the sweep, where the device is well on.

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SquareLaw {
    pub k: f64,           // A/V^2 for one square (W = L)
    pub vt: f64,          // V, magnitude
    pub worst_error: f64, // largest relative error of Id over the fitted points
}

pub fn fit_square_law(points: &[(f64, f64)], from: f64, squares: f64) -> Result<SquareLaw> {
    let used: Vec<(f64, f64)> = points.iter().copied().filter(|(v, _)| *v >= from).collect();
    if used.len() < 3 {
        bail!("the square-law fit needs three points at or above {from} V, and has {}", used.len());
    }
    if let Some((v, i)) = used.iter().find(|(_, i)| !(i.is_finite() && *i > 0.0)) {
        bail!("the square-law fit got a drain current of {i} A at {v} V");
    }
    let n = used.len() as f64;
    let (sx, sy) = used.iter().fold((0.0, 0.0), |(a, b), (v, i)| (a + v, b + i.sqrt()));
    let (mx, my) = (sx / n, sy / n);
    let sxx: f64 = used.iter().map(|(v, _)| (v - mx).powi(2)).sum();
    let sxy: f64 = used.iter().map(|(v, i)| (v - mx) * (i.sqrt() - my)).sum();
    if sxx <= 0.0 {
        bail!("the square-law fit needs points at more than one voltage");
    }
    let slope = sxy / sxx;
    if slope <= 0.0 {
        bail!("drain current falls as the gate rises; the sweep is garbled");
    }
    let vt = mx - my / slope;
    let k = slope * slope;
    let worst_error = used
        .iter()
        .map(|(v, i)| ((k * (v - vt).powi(2) - i) / i).abs())
        .fold(0.0, f64::max);
    Ok(SquareLaw { k: k / squares, vt, worst_error })
}

// DEVICE FITS

const FIT_W_NM: u32 = 1000;
const FIT_L_NM: u32 = 130;
const FIT_STEPS: usize = 24;
// current per emitter at which VBE and beta are read
const HBT_CURRENT: f64 = 1.0e-3;

#[derive(Clone, Copy, Debug)]
pub struct Fits {
    pub corner: Corner,
    pub nmos: SquareLaw,
    pub pmos: SquareLaw,
    pub vbe: f64,
    pub beta: f64,
}

fn mos_fit_deck(corner: &Corner, pmos: bool) -> String {
    let mut deck = format!("* square-law sweep, {}\n", if pmos { "sg13_lv_pmos" } else { "sg13_lv_nmos" });
    deck += &corner.header();
    let size = format!("w={} l={} ng=1", circuit::microns(FIT_W_NM), circuit::microns(FIT_L_NM));
    if pmos {
        // source on the supply, drain at ground, gate swept from the supply down
        writeln!(deck, "VS s 0 {{vdd}}\nVD d 0 0\nVG g 0 0\nXM d g s s sg13_lv_pmos {size}").unwrap();
    } else {
        writeln!(deck, "VD d 0 {{vdd}}\nVG g 0 0\nXM d g 0 0 sg13_lv_nmos {size}").unwrap();
    }
    // past the supply by a step, so that the last point lies inside the sweep
    writeln!(deck, ".dc VG 0 {} {}", corner.vdd * (1.0 + 1.0 / 240.0), corner.vdd / 240.0).unwrap();
    for step in 0..=FIT_STEPS {
        let vgs = corner.vdd * step as f64 / FIT_STEPS as f64;
        let gate = if pmos { corner.vdd - vgs } else { vgs };
        writeln!(deck, ".meas dc id_{step:02} find i(VD) at={gate:.6}").unwrap();
    }
    deck += ".end\n";
    deck
}

fn hbt_fit_deck(corner: &Corner) -> String {
    let mut deck = String::from("* base-emitter voltage and current gain at 1 mA\n");
    deck += &corner.header();
    deck += "VC c 0 {vdd}\nVB b 0 0.7\nXQ c b 0 0 npn13G2 Nx=1\n.dc VB 0.5 1.1 0.5m\n";
    writeln!(deck, ".meas dc vbe find v(b) when i(VC)={:e}", -HBT_CURRENT).unwrap();
    writeln!(deck, ".meas dc ib find i(VB) when i(VC)={:e}", -HBT_CURRENT).unwrap();
    deck += ".end\n";
    deck
}

fn sweep_points(measures: &BTreeMap<String, f64>, vdd: f64) -> Result<Vec<(f64, f64)>> {
    (0..=FIT_STEPS)
        .map(|step| {
            let name = format!("id_{step:02}");
            let id = measures.get(&name).ok_or_else(|| anyhow!("the sweep printed no {name}"))?;
            Ok((vdd * step as f64 / FIT_STEPS as f64, id.abs()))
        })
        .collect()
}

pub fn fit_corner(dir: &Path, corner: &Corner) -> Result<Fits> {
    let squares = FIT_W_NM as f64 / FIT_L_NM as f64;
    let from = corner.vdd / 2.0;
    let decks = vec![
        (dir.join("nmos"), mos_fit_deck(corner, false)),
        (dir.join("pmos"), mos_fit_deck(corner, true)),
        (dir.join("hbt"), hbt_fit_deck(corner)),
    ];
    let mut runs = run_all(decks, 3)?.into_iter().map(|run| run.measures);
    let (nmos, pmos, hbt) = (runs.next().unwrap(), runs.next().unwrap(), runs.next().unwrap());
    let nmos = fit_square_law(&sweep_points(&nmos, corner.vdd)?, from, squares).context("sg13_lv_nmos")?;
    let pmos = fit_square_law(&sweep_points(&pmos, corner.vdd)?, from, squares).context("sg13_lv_pmos")?;
    let vbe = *hbt.get("vbe").ok_or_else(|| anyhow!("the HBT sweep printed no vbe"))?;
    let ib = hbt.get("ib").ok_or_else(|| anyhow!("the HBT sweep printed no ib"))?.abs();
    if !(vbe > 0.3 && vbe < 1.2) || !(ib > 0.0) {
        bail!("the HBT sweep gave VBE {vbe} V and IB {ib} A");
    }
    Ok(Fits { corner: *corner, nmos, pmos, vbe, beta: HBT_CURRENT / ib })
}

// THE STAGE EQUATIONS
// Equations 10.15 and 10.16 of Digital Electronics, chapter 10, for the clamped
// stage. Each edge has two phases: before the clamp delay only the HBT works,
// with the textbook's current (beta + 1) K [VDD - VBE - VT]^2, which is zero when
// the bracket is negative; Qb's is also capped by its emitter ballast. After
// the delay the series pair P1 + Pb or N2 + Na adds K_series (VDD - VT)^2.

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Prediction {
    pub tphl: f64,
    pub tplh: f64,
    pub bracket_fall: f64, // VDD - VBE - VTn, Qa's
    pub bracket_rise: f64, // VDD - VBE - VTp, Qb's
    pub i_fall_clamp: f64,
    pub i_rise_clamp: f64,
}

fn k_of(law: &SquareLaw, w_nm: u32) -> f64 {
    law.k * w_nm as f64 / FIT_L_NM as f64
}

fn series(k1: f64, k2: f64) -> f64 {
    k1 * k2 / (k1 + k2)
}

fn bipolar(beta: f64, k: f64, bracket: f64) -> f64 {
    if bracket > 0.0 {
        (beta + 1.0) * k * bracket * bracket
    } else {
        0.0
    }
}

// time for the output to move half the supply, from a step at the stage input
fn half_swing_time(cl: f64, vdd: f64, current: impl Fn(f64, f64) -> f64) -> Result<f64> {
    let dt = 0.05e-12;
    let (mut t, mut moved) = (0.0, 0.0);
    while moved < vdd / 2.0 {
        moved += current(t, moved) * dt / cl;
        t += dt;
        if t > 100e-9 {
            bail!("the modelled edge does not reach half the supply within 100 ns");
        }
    }
    Ok(t)
}

pub fn predict(fits: &Fits, sizes: &StageSizes, cl: f64, r_ballast: f64, t_na: f64, t_pb: f64) -> Result<Prediction> {
    let vdd = fits.corner.vdd;
    let (vtn, vtp) = (fits.nmos.vt, fits.pmos.vt);

    // FALLING OUTPUT
    let bracket_fall = vdd - fits.vbe - vtn;
    let i_qa = bipolar(fits.beta, k_of(&fits.nmos, sizes.n2), bracket_fall);
    let i_fall_clamp = series(k_of(&fits.nmos, sizes.n2), k_of(&fits.nmos, sizes.na)) * (vdd - vtn).powi(2);
    let tphl = half_swing_time(cl, vdd, |t, moved| {
        // Qa stops once the output is one VBE above ground
        let qa = if vdd - moved > fits.vbe { i_qa } else { 0.0 };
        qa + if t >= t_na { i_fall_clamp } else { 0.0 }
    })?;

    // RISING OUTPUT
    let bracket_rise = vdd - fits.vbe - vtp;
    let i_qb_textbook = bipolar(fits.beta, k_of(&fits.pmos, sizes.p1), bracket_rise);
    let i_rise_clamp = series(k_of(&fits.pmos, sizes.p1), k_of(&fits.pmos, sizes.pb)) * (vdd - vtp).powi(2);
    let tplh = half_swing_time(cl, vdd, |t, moved| {
        let ballast = ((vdd - fits.vbe - moved) / r_ballast).max(0.0);
        let qb = i_qb_textbook.min(ballast);
        qb + if t >= t_pb { i_rise_clamp } else { 0.0 }
    })?;

    Ok(Prediction { tphl, tplh, bracket_fall, bracket_rise, i_fall_clamp, i_rise_clamp })
}

// Balance by the equations alone: the P1 and Pb width for which the modelled
// edges are equal, found by bisection between a tenth and ten times N2.
pub fn balance_by_model(fits: &Fits, sizes: &StageSizes, cl: f64, r_ballast: f64, t_na: f64, t_pb: f64) -> Result<u32> {
    let mismatch = |w: u32| -> Result<f64> {
        let trial = StageSizes { p1: w, pb: w, ..*sizes };
        let p = predict(fits, &trial, cl, r_ballast, t_na, t_pb)?;
        Ok(p.tplh - p.tphl)
    };
    let (mut lo, mut hi) = (sizes.n2 / 10, sizes.n2 * 10);
    if mismatch(lo)? < 0.0 || mismatch(hi)? > 0.0 {
        bail!("the model cannot balance the edges with P1 between {lo} and {hi} nm");
    }
    for _ in 0..40 {
        let mid = (lo + hi) / 2;
        if mismatch(mid)? > 0.0 {
            lo = mid;
        } else {
            hi = mid;
        }
    }
    Ok(hi)
}

// RSIL
// The kit's rsil: sheet resistance per corner, and a head resistance of
// 4.5 um.Ohm divided by the width at each end.
pub fn rsil_ohms(corner: &Corner, w_nm: u32, l_nm: u32) -> f64 {
    let sheet = match corner.res {
        "bcs" => 6.02,
        "wcs" => 7.98,
        _ => 7.0,
    };
    let (w, l) = (w_nm as f64 * 1e-3, l_nm as f64 * 1e-3);
    // the model widens the body by 10 nm but not the heads
    let heads = 2.0 * 4.5 / w;
    let w = w + 0.01;
    let temperature = 1.0 + 3100e-6 * (corner.temp - 27.0) + 0.3e-6 * (corner.temp - 27.0).powi(2);
    (sheet * l / w + heads) * temperature
}

// SIMULATION

pub const CLOCK_SLEW: f64 = 0.15e-9;
pub const SOA_SLEW: f64 = 0.05e-9;
const EDGE_RISE: f64 = 1.0e-9;
const EDGE_FALL: f64 = 8.0e-9;
const STOP: f64 = 15.0e-9;
const STEP: f64 = 2.0e-12;

fn ramp(vdd: f64, slew: f64) -> String {
    // a straight ramp whose 20 % to 80 % time is the slew
    let full = slew / 0.6;
    format!(
        "pwl(0 0 {r0:e} 0 {r1:e} {vdd} {f0:e} {vdd} {f1:e} 0)",
        r0 = EDGE_RISE,
        r1 = EDGE_RISE + full,
        f0 = EDGE_FALL,
        f1 = EDGE_FALL + full
    )
}

pub struct Bench<'a> {
    pub circuit: &'a Circuit,
    pub input: &'a str, // the port that the ramp drives
    pub cl: f64,
    pub slew: f64,
    pub delays: bool, // the reference inverter never crosses half the supply
    pub netlist: Option<&'a Path>, // an extracted netlist of the cell, in place of its schematic
}

// One transient: the input rises (output falls) and then falls (output rises).
pub fn edge_deck(bench: &Bench, corner: &Corner) -> String {
    let c = bench.circuit;
    let mut deck = format!("* {} edges\n", c.name);
    deck += &corner.header();
    deck += ".option acct\n";
    match bench.netlist {
        Some(path) => writeln!(deck, ".include {}", path.display()).unwrap(),
        None => deck += &c.spice(),
    }
    let ports: Vec<String> = c
        .ports
        .iter()
        .map(|p| match p.name.as_str() {
            "VDD" => "vdd".into(),
            "VSS" => "0".into(),
            "TE_B" => "0".into(),
            "Y" => "y".into(),
            name if name == bench.input => "in".into(),
            other => other.to_lowercase(),
        })
        .collect();
    writeln!(deck, "VDD vdd 0 {{vdd}}").unwrap();
    writeln!(deck, "VIN in 0 {}", ramp(corner.vdd, bench.slew)).unwrap();
    writeln!(deck, "X1 {} {}", ports.join(" "), c.name).unwrap();
    writeln!(deck, "CL y 0 {:e}", bench.cl).unwrap();
    let qa = "@q.x1.xqqa.qnpn13g2[ic]";
    let qb = "@q.x1.xqqb.qnpn13g2[ic]";
    writeln!(deck, ".save v(in) v(y) {qa} {qb}").unwrap();
    writeln!(deck, ".tran {STEP:e} {STOP:e}").unwrap();
    let half = corner.vdd / 2.0;
    if bench.delays {
        writeln!(deck, ".meas tran tphl trig v(in) val={half} rise=1 targ v(y) val={half} fall=1").unwrap();
        writeln!(deck, ".meas tran tplh trig v(in) val={half} fall=1 targ v(y) val={half} rise=1").unwrap();
    }
    writeln!(deck, ".meas tran qa_fall integ {qa} from={EDGE_RISE:e} to={EDGE_FALL:e}").unwrap();
    writeln!(deck, ".meas tran qb_rise integ {qb} from={EDGE_FALL:e} to={STOP:e}").unwrap();
    if c.nets().contains("eb") {
        // the same charge from the ballast's voltage, volt-seconds to be divided by its resistance
        writeln!(deck, ".meas tran qb_ballast_vs integ par('v(x1.eb)-v(y)') from={EDGE_FALL:e} to={STOP:e}").unwrap();
    }
    writeln!(deck, ".meas tran icb_peak max {qb} from={EDGE_FALL:e} to={STOP:e}").unwrap();
    writeln!(deck, ".meas tran ica_peak max {qa} from={EDGE_RISE:e} to={EDGE_FALL:e}").unwrap();
    writeln!(deck, ".meas tran y_low find v(y) at={:e}", EDGE_FALL - 0.1e-9).unwrap();
    writeln!(deck, ".meas tran y_high find v(y) at={:e}", STOP - 0.1e-9).unwrap();
    deck += ".end\n";
    deck
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Edges {
    pub tphl: f64,
    pub tplh: f64,
    pub qa_share: f64, // Qa's collector charge over the load's charge, falling edge
    pub qb_share: f64, // Qb's, rising edge
    pub icb_peak: f64,
    pub ica_peak: f64,
}

impl Edges {
    pub fn mismatch(&self) -> f64 {
        self.tplh - self.tphl
    }

    pub fn slower(&self) -> f64 {
        self.tplh.max(self.tphl)
    }
}

pub fn edges_from(run: &spice::Run, vdd: f64, cl: f64) -> Result<Edges> {
    spice::positive(run, &["tphl", "tplh"])?;
    let measures = &run.measures;
    let get = |name: &str| measures.get(name).copied().ok_or_else(|| anyhow!("the edge bench printed no {name}"));
    let edges = Edges {
        tphl: get("tphl")?,
        tplh: get("tplh")?,
        qa_share: get("qa_fall")? / (cl * vdd),
        qb_share: get("qb_rise")? / (cl * vdd),
        icb_peak: get("icb_peak")?,
        ica_peak: get("ica_peak")?,
    };
    let (low, high) = (get("y_low")?, get("y_high")?);
    if low > 0.1 * vdd || high < 0.9 * vdd {
        bail!("the output settled at {low} V and {high} V, short of the rails");
    }
    Ok(edges)
}

// JOBS
// Decks run side by side, each in its own folder, a fixed number at a time.

// a transient of two edges over 15 ns takes several hundred points
const MIN_POINTS: u64 = 100;

// transients and their time points, over every run of the process
pub static TRANSIENTS: std::sync::atomic::AtomicU64 = std::sync::atomic::AtomicU64::new(0);
pub static POINTS: std::sync::atomic::AtomicU64 = std::sync::atomic::AtomicU64::new(0);

pub fn run_all(decks: Vec<(PathBuf, String)>, workers: usize) -> Result<Vec<spice::Run>> {
    run_each(decks, workers).into_iter().collect()
}

// every run's own verdict, for a study that judges candidates apart
pub fn run_each(decks: Vec<(PathBuf, String)>, workers: usize) -> Vec<Result<spice::Run>> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let results: Vec<std::sync::Mutex<Option<Result<spice::Run>>>> =
        decks.iter().map(|_| std::sync::Mutex::new(None)).collect();
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1).min(decks.len().max(1)) {
            scope.spawn(|| loop {
                let k = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some((dir, deck)) = decks.get(k) else { break };
                let result = spice::run(dir, "deck", deck, MIN_POINTS);
                if let Ok(Some(points)) = result.as_ref().map(|run| run.points) {
                    TRANSIENTS.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                    POINTS.fetch_add(points, std::sync::atomic::Ordering::SeqCst);
                }
                *results[k].lock().unwrap() = Some(result);
            });
        }
    });
    results
        .into_iter()
        .zip(&decks)
        .map(|(slot, (dir, _))| {
            slot.into_inner()
                .unwrap()
                .unwrap_or_else(|| Err(anyhow!("{} never ran", dir.display())))
                .with_context(|| format!("run {}", dir.display()))
        })
        .collect()
}

// THE CELLS OF THE STUDY

pub fn stage_cell(tristate: bool) -> &'static str {
    if tristate {
        "shbtri_nx1"
    } else {
        "shbinv_nx1"
    }
}

pub fn stage_options(tristate: bool) -> Options {
    Options { flip_flop: None, stage: Stage::Inv, tristate, drive: Some(Drive::Nx1) }
}

// The stage without its input buffer, driven at the gate net of P1 and N2.
pub fn bare_stage(sizes: &StageSizes) -> Result<Circuit> {
    let mut c = circuit::build_sized("stage", &stage_options(false), sizes)?;
    c.devices.retain(|d| !d.name.starts_with('B'));
    for device in &mut c.devices {
        for (_, net) in &mut device.nets {
            if net == "ai" {
                *net = "A".into();
            }
        }
    }
    Ok(c)
}

pub fn chain_deck(sizes: &StageSizes, corner: &Corner) -> String {
    let mut deck = String::from("* clamp delay chain\n");
    deck += &corner.header();
    deck += ".option acct\n";
    deck += &circuit::clamp_chain(sizes).spice();
    writeln!(deck, "VDD vdd 0 {{vdd}}\nVIN in 0 {}\nX1 in ck vdd 0 clamp_chain", ramp(corner.vdd, 1e-12)).unwrap();
    writeln!(deck, ".tran {STEP:e} {STOP:e}").unwrap();
    let half = corner.vdd / 2.0;
    writeln!(deck, ".meas tran t_na trig v(in) val={half} rise=1 targ v(ck) val={half} rise=1").unwrap();
    writeln!(deck, ".meas tran t_pb trig v(in) val={half} fall=1 targ v(ck) val={half} fall=1").unwrap();
    deck += ".end\n";
    deck
}

// EQUATIONS AGAINST NGSPICE
// The clamp delays come from a run of the chain alone; the stage is then
// simulated without its buffer, from a step at the gate net of P1 and N2.

#[derive(Clone, Copy, Debug)]
pub struct Comparison {
    pub predicted: Prediction,
    pub simulated: Edges,
    pub t_na: f64,
    pub t_pb: f64,
    pub r_ballast: f64,
}

pub fn clamp_delays(dir: &Path, sizes: &StageSizes, corner: &Corner) -> Result<(f64, f64)> {
    let runs = run_all(vec![(dir.to_path_buf(), chain_deck(sizes, corner))], 1)?;
    spice::positive(&runs[0], &["t_na", "t_pb"])?;
    Ok((runs[0].measures["t_na"], runs[0].measures["t_pb"]))
}

pub fn compare(dir: &Path, fits: &Fits, sizes: &StageSizes, cl: f64) -> Result<Comparison> {
    let corner = fits.corner;
    let (t_na, t_pb) = clamp_delays(&dir.join("chain"), sizes, &corner)?;
    let r_ballast = rsil_ohms(&corner, circuit::BALLAST_W, sizes.ballast_l);
    let predicted = predict(fits, sizes, cl, r_ballast, t_na, t_pb)?;
    let stage = bare_stage(sizes)?;
    let bench = Bench { circuit: &stage, input: "A", cl, slew: 1e-12, delays: true, netlist: None };
    let runs = run_all(vec![(dir.join("stage"), edge_deck(&bench, &corner))], 1)?;
    let simulated = edges_from(&runs[0], corner.vdd, cl)?;
    Ok(Comparison { predicted, simulated, t_na, t_pb, r_ballast })
}

// THE KIT'S BUFFER
// sg13g2_buf_16 from the kit's SPICE netlist, with the same ramp and load;
// it does not invert, so its rising output follows the rising input.
pub fn kit_buffer_deck(corner: &Corner, cl: f64, slew: f64) -> String {
    let mut deck = String::from("* sg13g2_buf_16 edges\n");
    deck += &corner.header();
    deck += ".option acct\n.include sg13g2_stdcell.spice\n";
    writeln!(deck, "VDD vdd 0 {{vdd}}\nVIN in 0 {}", ramp(corner.vdd, slew)).unwrap();
    writeln!(deck, "X1 y in vdd 0 sg13g2_buf_16\nCL y 0 {cl:e}").unwrap();
    writeln!(deck, ".tran {STEP:e} {STOP:e}").unwrap();
    let half = corner.vdd / 2.0;
    writeln!(deck, ".meas tran tplh trig v(in) val={half} rise=1 targ v(y) val={half} rise=1").unwrap();
    writeln!(deck, ".meas tran tphl trig v(in) val={half} fall=1 targ v(y) val={half} fall=1").unwrap();
    deck += ".end\n";
    deck
}

// REPORT HELPERS

pub fn ps(seconds: f64) -> String {
    format!("{:.1}", seconds * 1e12)
}

pub fn sizes_literal(s: &StageSizes) -> String {
    format!(
        "StageSizes {{ p1: {}, pb: {}, n1: {}, n2: {}, n3: {}, na: {}, d1p: {}, d1n: {}, d2p: {}, d2n: {}, \
         front_p: {}, front_n: {}, drive_p: {}, drive_n: {}, ballast_l: {} }}",
        s.p1, s.pb, s.n1, s.n2, s.n3, s.na, s.d1p, s.d1n, s.d2p, s.d2n, s.front_p, s.front_n, s.drive_p, s.drive_n,
        s.ballast_l
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::corner;

    fn synthetic(k: f64, vt: f64) -> Vec<(f64, f64)> {
        (0..=24)
            .map(|s| {
                let v = 1.2 * s as f64 / 24.0;
                (v, if v > vt { k * (v - vt).powi(2) } else { 1e-12 })
            })
            .collect()
    }

    #[test]
    fn a_square_law_curve_returns_its_own_k_and_vt() {
        let law = fit_square_law(&synthetic(2.0e-3, 0.42), 0.6, 1.0).unwrap();
        assert!((law.k - 2.0e-3).abs() < 1e-9, "{law:?}");
        assert!((law.vt - 0.42).abs() < 1e-9, "{law:?}");
        assert!(law.worst_error < 1e-9);
        let per_square = fit_square_law(&synthetic(2.0e-3, 0.42), 0.6, 4.0).unwrap();
        assert!((per_square.k - 0.5e-3).abs() < 1e-9);
    }

    #[test]
    fn a_garbled_or_short_sweep_fails() {
        let mut points = synthetic(2.0e-3, 0.42);
        assert!(fit_square_law(&points[..20], 1.0, 1.0).is_err());
        points[20].1 = f64::NAN;
        assert!(fit_square_law(&points, 0.6, 1.0).is_err());
        let falling: Vec<(f64, f64)> = synthetic(2.0e-3, 0.42).into_iter().map(|(v, i)| (1.2 - v, i)).collect();
        assert!(fit_square_law(&falling, 0.0, 1.0).is_err());
    }

    fn fits(vdd: f64, vbe: f64, vt: f64) -> Fits {
        let law = SquareLaw { k: 100e-6, vt, worst_error: 0.0 };
        Fits { corner: Corner { vdd, ..corner::TYP }, nmos: law, pmos: law, vbe, beta: 500.0 }
    }

    #[test]
    fn a_negative_bracket_gives_no_bipolar_current() {
        let sizes = circuit::SIZES_NX1;
        let p = predict(&fits(1.2, 0.9, 0.4), &sizes, 0.5e-12, 150.0, 50e-12, 50e-12).unwrap();
        assert!(p.bracket_fall < 0.0);
        // with no Qa current, the fall is the clamp delay plus C (VDD / 2) / I
        let hand = 50e-12 + 0.5e-12 * 0.6 / p.i_fall_clamp;
        assert!((p.tphl - hand).abs() < 0.2e-12, "{} against {hand}", p.tphl);
    }

    #[test]
    fn the_series_pair_matches_a_hand_calculation() {
        // 10 um N2 and Na at 100 uA/V^2 a square: K = 7.69 mA/V^2 each, 3.85 in series
        let sizes = StageSizes { n2: 10000, na: 10000, ..circuit::SIZES_NX1 };
        let p = predict(&fits(1.2, 0.9, 0.4), &sizes, 0.5e-12, 150.0, 0.0, 0.0).unwrap();
        let k = 100e-6 * 10000.0 / 130.0 / 2.0;
        assert!((p.i_fall_clamp - k * 0.64).abs() < 1e-9);
    }

    #[test]
    fn the_ballast_slows_the_rise_and_the_model_balances_both_ways() {
        let f = fits(1.2, 0.75, 0.3);
        let sizes = circuit::SIZES_NX1;
        let short = predict(&f, &sizes, 0.5e-12, 50.0, 100e-12, 100e-12).unwrap();
        let long = predict(&f, &sizes, 0.5e-12, 500.0, 100e-12, 100e-12).unwrap();
        assert!(long.tplh > short.tplh);
        assert_eq!(long.tphl, short.tphl);
        let w = balance_by_model(&f, &sizes, 0.5e-12, 150.0, 100e-12, 100e-12).unwrap();
        let balanced = predict(&f, &StageSizes { p1: w, pb: w, ..sizes }, 0.5e-12, 150.0, 100e-12, 100e-12).unwrap();
        assert!((balanced.tplh - balanced.tphl).abs() < 1e-12);
    }

    #[test]
    fn rsil_resistance_follows_the_kit_formula() {
        // 7 ohm a square over 9 um / 0.51 um plus two heads of 4.5 / 0.51, at 27 C
        let at27 = Corner { temp: 27.0, ..corner::TYP };
        let hand = 7.0 * 9.0 / 0.51 + 2.0 * 4.5 / 0.5;
        assert!((rsil_ohms(&at27, 500, 9000) - hand).abs() < 1e-6);
        assert!(rsil_ohms(&corner::FAST, 500, 9000) < rsil_ohms(&corner::SLOW, 500, 9000));
    }

    // NGSPICE
    // Runs ngspice with the kit's models; fails without ngspice or PDK_ROOT.

    #[test]
    fn the_equations_agree_with_ngspice_at_one_point() {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/tests/sizing");
        let fits = fit_corner(&dir.join("fit"), &corner::TYP).unwrap();
        // unbalanced on purpose: P1 and Pb only as wide as N2, so the rise is
        // clearly the slower edge and a swapped edge would show
        let sizes = StageSizes { p1: circuit::SIZES_NX1.n2, pb: circuit::SIZES_NX1.n2, ..circuit::SIZES_NX1 };
        let c = compare(&dir, &fits, &sizes, 0.5e-12).unwrap();
        let (p, s) = (c.predicted, c.simulated);

        // Qb's charge on the rise, from its collector current and again from
        // the voltage across its ballast over the kit formula's resistance
        let runs = std::fs::read_to_string(dir.join("stage/deck/deck.log")).unwrap();
        let measures = spice::measures(&runs).unwrap();
        let from_ballast = measures["qb_ballast_vs"] / c.r_ballast;
        let ratio = measures["qb_rise"] / from_ballast;
        println!("Qb charge {:e} C from the collector, {from_ballast:e} C from the ballast", measures["qb_rise"]);
        assert!((0.9..1.1).contains(&ratio), "collector charge over ballast charge {ratio}");
        println!("equations tPHL {} ps tPLH {} ps, ngspice {} ps {} ps", ps(p.tphl), ps(p.tplh), ps(s.tphl), ps(s.tplh));
        assert!(s.tplh > 1.3 * s.tphl, "the test point is not unbalanced enough: {s:?}");
        for (name, predicted, simulated) in [("tPHL", p.tphl, s.tphl), ("tPLH", p.tplh, s.tplh)] {
            let ratio = predicted / simulated;
            assert!((0.8..1.25).contains(&ratio), "{name}: equations {predicted:e} s, ngspice {simulated:e} s");
        }
    }

    fn edge_run(measures: &[(&str, f64)]) -> spice::Run {
        spice::Run {
            name: "edges".into(),
            dir: PathBuf::new(),
            log: PathBuf::new(),
            measures: measures.iter().map(|(n, v)| (n.to_string(), *v)).collect(),
            points: Some(1000),
        }
    }

    const SETTLED: [(&str, f64); 8] = [
        ("tphl", 330e-12),
        ("tplh", 335e-12),
        ("qa_fall", -3e-16),
        ("qb_rise", 1.2e-13),
        ("icb_peak", 2e-3),
        ("ica_peak", 4e-6),
        ("y_low", 1e-6),
        ("y_high", 1.2),
    ];

    #[test]
    fn edge_figures_are_read_and_checked() {
        let e = edges_from(&edge_run(&SETTLED), 1.2, 0.5e-12).unwrap();
        assert!((e.mismatch() - 5e-12).abs() < 1e-18);
        assert!((e.qb_share - 0.2).abs() < 1e-12);
        assert_eq!(e.slower(), 335e-12);
        // a zero delay from an aborted run, a missing figure, an output short of a rail
        for (name, value) in [("tphl", 0.0), ("y_high", 1.0), ("y_low", 0.2)] {
            let bad: Vec<(&str, f64)> = SETTLED.iter().map(|&(n, v)| (n, if n == name { value } else { v })).collect();
            assert!(edges_from(&edge_run(&bad), 1.2, 0.5e-12).is_err(), "{name} = {value}");
        }
        assert!(edges_from(&edge_run(&SETTLED[1..]), 1.2, 0.5e-12).is_err());
    }

    #[test]
    fn the_bare_stage_is_driven_at_the_gate_net() {
        let c = bare_stage(&circuit::SIZES_NX1).unwrap();
        assert!(c.devices.iter().all(|d| !d.name.starts_with('B')));
        let p1 = c.devices.iter().find(|d| d.name == "MP1" || d.name == "P1").unwrap();
        assert_eq!(p1.net("G"), Some("A"));
    }
}
