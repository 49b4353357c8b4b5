use std::collections::BTreeMap;
use std::path::PathBuf;

use anyhow::{anyhow, bail, Context, Result};

use crate::launch::scientific;
use crate::spice;

pub const IC_LIMIT_MA: f64 = 3.0; // peak collector current per emitter
pub const VEB_LIMIT_V: f64 = 0.8; // reverse emitter-base voltage, VE - VB

const QUANTITIES: [&str; 3] = ["ic", "veb", "vce"];
const DEVICES: [&str; 2] = ["qa", "qb"];
const WINDOWS: [&str; 4] = ["rise", "fall", "zhigh", "zlow"];
const EDGES: [&str; 2] = ["rise", "fall"]; // the windows that every cell has
const Z_STATE: [&str; 2] = ["zhigh", "zlow"]; // and a three-state cell too

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Figure {
    pub value: f64,
    pub device: &'static str,
    pub window: &'static str,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Soa {
    pub emitters: u32,
    pub ic_peak_ma_per_emitter: Figure,
    pub veb_reverse_max_v: Figure,
    pub vce_max_v: Figure,
}

pub fn emitters(text: &str) -> Result<u32> {
    match text.parse::<u32>() {
        Ok(count) if count > 0 => Ok(count),
        _ => bail!("the emitter count {text} is not a positive whole number"),
    }
}

// THE PICKER

pub fn pick(measures: &BTreeMap<String, f64>, emitters: u32, three_state: bool) -> Result<Soa> {
    if emitters == 0 {
        bail!("the emitter count must be positive");
    }

    // a misspelt device or window would drop out of the worst case unseen
    for name in measures.keys() {
        let Some((quantity, rest)) = name.split_once('_') else {
            continue;
        };
        if !QUANTITIES.contains(&quantity) {
            continue;
        }
        let known = rest
            .split_once('_')
            .is_some_and(|(device, window)| DEVICES.contains(&device) && WINDOWS.contains(&window));
        if !known {
            bail!("SOA measure {name} names no device (qa, qb) and window (rise, fall, zhigh, zlow)");
        }
    }

    let required: Vec<&str> = if three_state { EDGES.iter().chain(&Z_STATE).copied().collect() } else { EDGES.to_vec() };
    let mut missing = vec![];
    for quantity in QUANTITIES {
        for device in DEVICES {
            for &window in &required {
                let name = format!("{quantity}_{device}_{window}");
                if !measures.contains_key(&name) {
                    missing.push(name);
                }
            }
        }
    }
    if !missing.is_empty() {
        bail!("SOA measures missing: {}", missing.join(", "));
    }

    let ic = greatest(measures, "ic")?;
    // A junction that is never reversed has no reverse voltage, so a forward
    // bias reads as zero rather than as a negative figure.
    let veb = greatest(measures, "veb")?;
    Ok(Soa {
        emitters,
        ic_peak_ma_per_emitter: Figure { value: ic.value * 1e3 / emitters as f64, ..ic },
        veb_reverse_max_v: Figure { value: veb.value.max(0.0), ..veb },
        vce_max_v: greatest(measures, "vce")?,
    })
}

// Ties keep the first device and window in table order.
fn greatest(measures: &BTreeMap<String, f64>, quantity: &str) -> Result<Figure> {
    let mut worst: Option<Figure> = None;
    for device in DEVICES {
        for window in WINDOWS {
            let name = format!("{quantity}_{device}_{window}");
            let Some(&value) = measures.get(&name) else {
                continue;
            };
            if !value.is_finite() {
                bail!("SOA measure {name} = {value} is not a finite number");
            }
            if worst.is_none_or(|figure| value > figure.value) {
                worst = Some(Figure { value, device, window });
            }
        }
    }
    worst.ok_or_else(|| anyhow!("no SOA measure of {quantity}"))
}

pub fn past_limits(soa: &Soa) -> Vec<String> {
    let mut past = vec![];
    let ic = soa.ic_peak_ma_per_emitter;
    if ic.value > IC_LIMIT_MA {
        past.push(format!(
            "ic_peak_ma_per_emitter is {:.4} mA ({} {}), past its own limit of {IC_LIMIT_MA} mA",
            ic.value, ic.device, ic.window
        ));
    }
    let veb = soa.veb_reverse_max_v;
    if veb.value > VEB_LIMIT_V {
        past.push(format!(
            "veb_reverse_max_v is {:.4} V ({} {}), past its own limit of {VEB_LIMIT_V} V",
            veb.value, veb.device, veb.window
        ));
    }
    past
}

// REPORT
// signoff keeps stdout and stderr of a post command in one file. The stderr
// lines carry no "=", so that none of them reads as a figure.

pub fn figures(soa: &Soa) -> String {
    format!(
        "ic_peak_ma_per_emitter = {}\nveb_reverse_max_v = {}\nvce_max_v = {}\n",
        scientific(soa.ic_peak_ma_per_emitter.value),
        scientific(soa.veb_reverse_max_v.value),
        scientific(soa.vce_max_v.value)
    )
}

pub fn sources(soa: &Soa) -> Vec<String> {
    let mut lines = vec![];
    for (name, figure) in [
        ("ic_peak_ma_per_emitter", soa.ic_peak_ma_per_emitter),
        ("veb_reverse_max_v", soa.veb_reverse_max_v),
        ("vce_max_v", soa.vce_max_v),
    ] {
        lines.push(format!("{name} from {} {}", figure.device, figure.window));
    }
    let plural = if soa.emitters == 1 { "" } else { "s" };
    lines[0].push_str(&format!(", {} emitter{plural} a device", soa.emitters));
    lines
}

// COMMAND

pub fn read(log: &str, emitters: u32, three_state: bool) -> Result<Soa> {
    spice::sound(log)?;
    pick(&spice::measures(log)?, emitters, three_state)
}

fn log_path(log: Option<&str>, signoff_dir: Option<String>) -> Result<PathBuf> {
    match (log, signoff_dir) {
        (Some(path), _) => Ok(PathBuf::from(path)),
        (None, Some(dir)) => Ok(PathBuf::from(dir).join("run.log")),
        (None, None) => bail!("soa needs --log FILE when SIGNOFF_DIR is not set"),
    }
}

pub fn command(emitter_count: Option<&str>, log: Option<&str>, three_state: bool) -> Result<()> {
    let emitters = emitters(emitter_count.ok_or_else(|| anyhow!("soa needs --emitters N"))?)?;
    let path = log_path(log, std::env::var("SIGNOFF_DIR").ok())?;
    let bytes = std::fs::read(&path).with_context(|| format!("cannot read {}", path.display()))?;
    let soa = read(&String::from_utf8_lossy(&bytes), emitters, three_state).with_context(|| format!("soa: {}", path.display()))?;

    print!("{}", figures(&soa));
    for line in sources(&soa).into_iter().chain(past_limits(&soa)) {
        eprintln!("soa: {line}");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::*;

    // one line a measure as ngspice prints it, in the order given
    fn log(measures: &[(&str, f64)]) -> String {
        let mut text = String::from("No. of Data Rows : 6020\n\n  Measurements for Transient Analysis\n\n");
        for (name, value) in measures {
            text.push_str(&format!("{name:<20}=  {value:e} at=  2.000000e-09\n"));
        }
        text.push_str("\nTotal elapsed time (seconds) = 5.592 \n");
        text
    }

    // every required measure at a low value
    fn edges() -> Vec<(String, f64)> {
        let mut all = vec![];
        for quantity in QUANTITIES {
            for device in DEVICES {
                for window in EDGES {
                    all.push((format!("{quantity}_{device}_{window}"), 1e-4));
                }
            }
        }
        all
    }

    fn with(changes: &[(&str, f64)]) -> Vec<(String, f64)> {
        let mut all = edges();
        for (name, value) in changes {
            match all.iter_mut().find(|(n, _)| n == name) {
                Some(entry) => entry.1 = *value,
                None => all.push((name.to_string(), *value)),
            }
        }
        all
    }

    fn soa_log(measures: &[(String, f64)]) -> String {
        let borrowed: Vec<(&str, f64)> = measures.iter().map(|(n, v)| (n.as_str(), *v)).collect();
        log(&borrowed)
    }

    fn soa(measures: &[(String, f64)], emitters: u32) -> Result<Soa> {
        read(&soa_log(measures), emitters, false)
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-12
    }

    fn reversed(measures: &[(String, f64)]) -> Vec<(String, f64)> {
        measures.iter().rev().cloned().collect()
    }

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn greater_device_wins_in_both_orders() {
        for (qa, qb, device) in [(2.5e-3, 2e-3, "qa"), (2e-3, 2.5e-3, "qb")] {
            let measures = with(&[("ic_qa_rise", qa), ("ic_qb_rise", qb)]);
            for order in [measures.clone(), reversed(&measures)] {
                let ic = soa(&order, 1).unwrap().ic_peak_ma_per_emitter;
                assert!(close(ic.value, 2.5), "{ic:?}");
                assert_eq!((ic.device, ic.window), (device, "rise"));
            }
        }
    }

    #[test]
    fn greater_edge_wins_in_both_orders() {
        for (rise, fall, window) in [(0.6, 0.5, "rise"), (0.5, 0.6, "fall")] {
            let measures = with(&[("veb_qb_rise", rise), ("veb_qb_fall", fall)]);
            for order in [measures.clone(), reversed(&measures)] {
                let veb = soa(&order, 1).unwrap().veb_reverse_max_v;
                assert_eq!((veb.value, veb.device, veb.window), (0.6, "qb", window));
            }
        }
        for (qa_fall, qb_rise, device) in [(1.35, 1.3, "qa"), (1.3, 1.35, "qb")] {
            let measures = with(&[("vce_qa_fall", qa_fall), ("vce_qb_rise", qb_rise)]);
            for order in [measures.clone(), reversed(&measures)] {
                let vce = soa(&order, 1).unwrap().vce_max_v;
                assert_eq!((vce.value, vce.device), (1.35, device));
            }
        }
    }

    #[test]
    fn z_windows_take_part_when_printed() {
        let measures = with(&[("veb_qa_zhigh", 0.7), ("veb_qb_zlow", 0.65), ("veb_qa_rise", 0.6)]);
        let veb = soa(&measures, 1).unwrap().veb_reverse_max_v;
        assert_eq!((veb.value, veb.device, veb.window), (0.7, "qa", "zhigh"));
    }

    #[test]
    fn a_three_state_cell_must_print_its_z_windows() {
        let mut measures = with(&[]);
        assert!(pick(&measures.iter().cloned().collect(), 1, false).is_ok());
        let text = message(pick(&measures.iter().cloned().collect(), 1, true));
        assert!(text.contains("veb_qb_zlow") && text.contains("ic_qa_zhigh"), "{text}");
        for quantity in QUANTITIES {
            for device in DEVICES {
                for window in Z_STATE {
                    measures.push((format!("{quantity}_{device}_{window}"), 0.1));
                }
            }
        }
        assert!(pick(&measures.into_iter().collect(), 1, true).is_ok());
    }

    #[test]
    fn a_junction_never_reversed_reads_zero() {
        let forward = [("veb_qa_rise", -0.02), ("veb_qa_fall", -0.01), ("veb_qb_rise", -0.03), ("veb_qb_fall", -0.02)];
        assert_eq!(soa(&with(&forward), 1).unwrap().veb_reverse_max_v.value, 0.0);
        let one = [("veb_qa_rise", -0.02), ("veb_qa_fall", -0.01), ("veb_qb_rise", 0.003), ("veb_qb_fall", -0.02)];
        assert_eq!(soa(&with(&one), 1).unwrap().veb_reverse_max_v.value, 0.003);
    }

    #[test]
    fn two_emitters_halve_the_current() {
        let measures = with(&[("ic_qb_fall", 4.4e-3)]);
        assert!(close(soa(&measures, 1).unwrap().ic_peak_ma_per_emitter.value, 4.4));
        assert!(close(soa(&measures, 2).unwrap().ic_peak_ma_per_emitter.value, 2.2));
    }

    #[test]
    fn limits_are_judged_just_either_side() {
        let past = |ic: f64, veb: f64| past_limits(&soa(&with(&[("ic_qa_rise", ic), ("veb_qb_fall", veb)]), 1).unwrap());
        assert!(past(2.99e-3, 0.79).is_empty());
        assert!(past(3e-3, 0.8).is_empty());
        let both = past(3.01e-3, 0.81);
        assert_eq!(both.len(), 2);
        assert_eq!(both[0], "ic_peak_ma_per_emitter is 3.0100 mA (qa rise), past its own limit of 3 mA");
        assert_eq!(both[1], "veb_reverse_max_v is 0.8100 V (qb fall), past its own limit of 0.8 V");
        assert_eq!(past(3.01e-3, 0.79).len(), 1);
        assert_eq!(past(2.99e-3, 0.81).len(), 1);
    }

    #[test]
    fn a_missing_edge_measure_fails() {
        let measures: Vec<_> = edges().into_iter().filter(|(n, _)| n != "ic_qa_fall").collect();
        assert!(message(soa(&measures, 1)).contains("SOA measures missing: ic_qa_fall"));
    }

    #[test]
    fn garbled_or_unknown_measures_fail() {
        for (name, line) in [
            ("veb_qb_rise", "veb_qb_rise         =  6.0e-O1 at=  2.000000e-09"),
            ("vce_qa_fall", "vce_qa_fall         =   failed"),
        ] {
            let measures: Vec<_> = edges().into_iter().filter(|(n, _)| n != name).collect();
            let text = soa_log(&measures).replace("\n\nTotal elapsed", &format!("\n{line}\n\nTotal elapsed"));
            assert!(text.contains(line));
            assert!(message(read(&text, 1, false)).contains(&format!("measure {name} is garbled")), "{line}");
        }

        let mut map: BTreeMap<String, f64> = edges().into_iter().collect();
        map.insert("ic_qb_rise".into(), f64::NAN);
        assert!(message(pick(&map, 1, false)).contains("ic_qb_rise = NaN is not a finite number"));

        assert!(message(soa(&with(&[("ic_qc_rise", 1e-3)]), 1)).contains("ic_qc_rise names no device"));
        assert!(message(soa(&with(&[("veb_qa_mid", 0.1)]), 1)).contains("veb_qa_mid names no device"));
    }

    #[test]
    fn an_aborted_run_fails() {
        let aborted = include_str!("../tests/cases/spice/aborted.txt");
        let text = format!("{aborted}{}", soa_log(&edges()));
        assert!(message(read(&text, 1, false)).contains("an abort"));
    }

    #[test]
    fn emitter_count_must_be_a_positive_whole_number() {
        assert_eq!(emitters("2").unwrap(), 2);
        for text in ["0", "-1", "1.5", "2.0", "two", ""] {
            assert!(emitters(text).is_err(), "{text}");
        }
        assert!(pick(&edges().into_iter().collect(), 0, false).is_err());
    }

    #[test]
    fn figures_are_three_lines() {
        let result = soa(&with(&[("ic_qb_rise", 2.2e-3), ("veb_qa_fall", 0.41), ("vce_qb_fall", 1.32)]), 2).unwrap();
        assert_eq!(
            figures(&result),
            "ic_peak_ma_per_emitter = 1.100000e+00\nveb_reverse_max_v = 4.100000e-01\nvce_max_v = 1.320000e+00\n"
        );
        assert_eq!(sources(&result)[0], "ic_peak_ma_per_emitter from qb rise, 2 emitters a device");
        assert!(sources(&result).iter().chain(past_limits(&result).iter()).all(|l| !l.contains('=')));
        assert_eq!(scientific(-1.5e-12), "-1.500000e-12");
        assert_eq!(scientific(0.0), "0.000000e+00");
    }

    #[test]
    fn missing_log_fails() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/tests/soa/not_there.log");
        let text = message(command(Some("1"), Some(path.to_str().unwrap()), false));
        assert!(text.contains("cannot read"), "{text}");
        assert!(command(None, Some(path.to_str().unwrap()), false).is_err());
    }

    #[test]
    fn the_log_defaults_to_signoff_run_log() {
        assert_eq!(log_path(None, Some("build/x".into())).unwrap(), PathBuf::from("build/x/run.log"));
        assert_eq!(log_path(Some("a.txt"), Some("build/x".into())).unwrap(), PathBuf::from("a.txt"));
        assert!(log_path(None, None).is_err());
    }
}
