use std::collections::BTreeMap;
use std::fs::File;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use anyhow::{anyhow, bail, Context, Result};

const KIT: &str = "ihp-sg13g2";

// single-word statistics that ngspice prints in the measure format
const STATISTICS: [&str; 1] = ["Stack"];

// the keys that may follow a measure's value
const MEASURE_KEYS: [&str; 5] = ["at", "targ", "trig", "from", "to"];

#[derive(Debug)]
pub struct Run {
    pub name: String,
    #[cfg_attr(not(test), allow(dead_code))]
    pub dir: PathBuf,
    pub log: PathBuf,
    pub measures: BTreeMap<String, f64>,
    pub points: Option<u64>, // transient time points, from .option acct
}

// RUN

// The run folder is PARENT/NAME. A deck with a transient must print its
// time-point count (.option acct, or rusage in a control block), and the
// count must reach `floor`.
pub fn run(parent: &Path, name: &str, deck: &str, floor: u64) -> Result<Run> {
    let (dir, log, text, status) = start(parent, name, deck, &[])?;
    let verdict = check(&text, deck, floor);
    if !status.success() {
        let reason = match &verdict {
            Err(error) => format!(", {error:#}"),
            Ok(_) => String::new(),
        };
        bail!("ngspice run {name} exited with {status}{reason} (log {})", log.display());
    }
    let (measures, points) = verdict.with_context(|| format!("ngspice run {name} failed (log {})", log.display()))?;
    Ok(Run { name: name.into(), dir, log, measures, points })
}

// A session runs a control script over several circuits (the files beside
// it), each transient counting its own time points, so only the log's
// soundness is judged here.
pub struct Session {
    pub dir: PathBuf,
    pub path: PathBuf,
    pub log: String,
}

pub fn session(parent: &Path, name: &str, script: &str, files: &[(String, String)]) -> Result<Session> {
    let (dir, path, log, status) = start(parent, name, script, files)?;
    let verdict = sound(&log);
    if !status.success() {
        let reason = match &verdict {
            Err(error) => format!(", {error:#}"),
            Ok(_) => String::new(),
        };
        bail!("ngspice session {name} exited with {status}{reason} (log {})", path.display());
    }
    verdict.with_context(|| format!("ngspice session {name} failed (log {})", path.display()))?;
    Ok(Session { dir, path, log })
}

fn start(parent: &Path, name: &str, deck: &str, files: &[(String, String)]) -> Result<(PathBuf, PathBuf, String, std::process::ExitStatus)> {
    let dir = parent.join(name);
    std::fs::create_dir_all(&dir).with_context(|| format!("ngspice run {name}: cannot create {}", dir.display()))?;

    let root = std::env::var("PDK_ROOT").map_err(|_| anyhow!("ngspice run {name}: PDK_ROOT is not set"))?;
    let kit_init = Path::new(&root).join(KIT).join("libs.tech/ngspice/.spiceinit");
    let mut init = std::fs::read_to_string(&kit_init)
        .with_context(|| format!("ngspice run {name}: cannot read {}", kit_init.display()))?;
    if !init.ends_with('\n') {
        init.push('\n');
    }
    // ngspice ignores OMP_NUM_THREADS and runs two threads unless told here
    init.push_str("set num_threads=1\n");
    std::fs::write(dir.join(".spiceinit"), init)?;
    std::fs::write(dir.join(format!("{name}.sp")), deck)?;
    for (file, text) in files {
        std::fs::write(dir.join(file), text)?;
    }

    let log = dir.join(format!("{name}.log"));
    let output = File::create(&log).with_context(|| format!("ngspice run {name}: cannot create {}", log.display()))?;
    let status = Command::new("ngspice")
        .arg("-b")
        .arg(format!("{name}.sp"))
        .current_dir(&dir)
        .env("PDK_ROOT", &root)
        .env("PDK", KIT)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(output.try_clone()?)
        .stderr(output)
        .status()
        .map_err(|error| match error.kind() {
            ErrorKind::NotFound => anyhow!("ngspice run {name}: ngspice is not installed"),
            _ => anyhow!("ngspice run {name}: cannot start ngspice: {error}"),
        })?;

    let text = String::from_utf8_lossy(&std::fs::read(&log)?).into_owned();
    Ok((dir, log, text, status))
}

// An aborted transient can still print its delays, as zeros.
pub fn positive(run: &Run, names: &[&str]) -> Result<()> {
    let mut faults = vec![];
    for name in names {
        match run.measures.get(*name) {
            None => faults.push(format!("{name} is missing")),
            Some(value) if *value <= 0.0 => faults.push(format!("{name} = {value:e} is not positive")),
            Some(_) => {}
        }
    }
    if !faults.is_empty() {
        bail!("ngspice run {}: {} (log {})", run.name, faults.join(", "), run.log.display());
    }
    Ok(())
}

// LOG CHECKS

pub fn check(log: &str, deck: &str, floor: u64) -> Result<(BTreeMap<String, f64>, Option<u64>)> {
    sound(log)?;
    let measures = measures(log)?;
    let points = points(log)?;
    if transient(deck) {
        match points {
            None => bail!("the deck has a transient but ngspice printed no time-point count (.option acct)"),
            Some(count) if count < floor => bail!("the transient has {count} time points, fewer than {floor}"),
            Some(_) => {}
        }
    }
    Ok((measures, points))
}

pub fn sound(log: &str) -> Result<()> {
    let problems = problems(log);
    if !problems.is_empty() {
        let shown: Vec<&str> = problems.iter().take(6).map(String::as_str).collect();
        let more = match problems.len() {
            n if n > shown.len() => format!(" and {} more", n - shown.len()),
            _ => String::new(),
        };
        bail!("ngspice printed {}{more}", shown.join("; "));
    }
    Ok(())
}

// Lines that void a run, each as "what (line N: text)"
fn problems(log: &str) -> Vec<String> {
    let mut found = vec![];
    for (index, line) in log.lines().enumerate() {
        let text = line.trim();
        let lower = text.to_lowercase();
        let what = if lower.starts_with("error") {
            "an error"
        } else if lower.contains("aborted") {
            "an abort"
        } else if lower.contains("timestep too small") {
            "timestep too small"
        } else if lower.contains("singular matrix") {
            "a singular matrix"
        } else if lower.contains("no simulations run") || lower.contains("no simulation run") {
            "no simulation run"
        } else if lower.contains("could not find") {
            "could not find"
        } else if lower.ends_with("failed!") {
            "a failed measure"
        } else if lower.starts_with("warning") && lower.contains("ignored") {
            "an ignored deck line"
        } else {
            continue;
        };
        found.push(format!("{what} (line {}: {text})", index + 1));
    }
    found
}

// MEASURES
// ngspice pads names to 20 characters, so a longer name runs into the "=".

pub fn measures(log: &str) -> Result<BTreeMap<String, f64>> {
    let mut found = BTreeMap::new();
    for (index, line) in log.lines().enumerate() {
        let Some((name, rest)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim();
        if !is_name(name) || STATISTICS.contains(&name) {
            continue;
        }
        let value = measure_value(rest).with_context(|| format!("measure {name} is garbled (line {}: {})", index + 1, line.trim()))?;
        if found.insert(name.to_string(), value).is_some() {
            bail!("measure {name} is printed twice (line {})", index + 1);
        }
    }
    Ok(found)
}

fn is_name(text: &str) -> bool {
    let mut characters = text.chars();
    matches!(characters.next(), Some(c) if c.is_ascii_alphabetic() || c == '_')
        && characters.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn number(text: &str) -> Result<f64> {
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => bail!("`{text}` is not a finite number"),
    }
}

// VALUE, then any of "at= X", "targ= X trig= Y", "from= X to= Y"
fn measure_value(rest: &str) -> Result<f64> {
    let mut words = rest.split_whitespace();
    let value = number(words.next().ok_or_else(|| anyhow!("no value"))?)?;
    while let Some(word) = words.next() {
        let (key, glued) = word.split_once('=').ok_or_else(|| anyhow!("`{word}` follows the value"))?;
        if !MEASURE_KEYS.contains(&key) {
            bail!("`{word}` follows the value");
        }
        let text = match glued {
            "" => words.next().ok_or_else(|| anyhow!("{key}= has no value"))?,
            text => text,
        };
        number(text)?;
    }
    Ok(value)
}

// TIME POINTS

pub fn points(log: &str) -> Result<Option<u64>> {
    let mut count = None;
    for (index, line) in log.lines().enumerate() {
        let Some(rest) = line.trim().strip_prefix("Transient timepoints") else {
            continue;
        };
        let value = rest
            .trim()
            .strip_prefix('=')
            .and_then(|v| v.trim().parse::<u64>().ok())
            .ok_or_else(|| anyhow!("the time-point count is garbled (line {}: {})", index + 1, line.trim()))?;
        if count.replace(value).is_some() {
            bail!("the time-point count is printed twice (line {})", index + 1);
        }
    }
    Ok(count)
}

// a .tran line, or tran in a control block, after the title line
pub fn transient(deck: &str) -> bool {
    let mut control = false;
    for line in deck.lines().skip(1) {
        let first = line.split_whitespace().next().unwrap_or("").to_lowercase();
        match first.as_str() {
            ".control" => control = true,
            ".endc" => control = false,
            ".tran" => return true,
            "tran" if control => return true,
            _ => {}
        }
    }
    false
}

#[cfg(test)]
mod tests {
    use super::*;

    const CLEAN: &str = include_str!("../tests/cases/spice/clean.txt");
    const ABORTED: &str = include_str!("../tests/cases/spice/aborted.txt");
    const CLEAN_DECK: &str = include_str!("../tests/cases/spice/clean.sp");
    const INCONSISTENT_DECK: &str = include_str!("../tests/cases/spice/inconsistent_ic.sp");

    fn runs_folder() -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("build/tests/spice")
    }

    fn with_measures(measures: &[(&str, f64)]) -> Run {
        Run {
            name: "sample".into(),
            dir: PathBuf::new(),
            log: PathBuf::new(),
            measures: measures.iter().map(|(n, v)| (n.to_string(), *v)).collect(),
            points: None,
        }
    }

    fn message(result: Result<impl std::fmt::Debug>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn clean_log_gives_every_measure() {
        let (measures, points) = check(CLEAN, CLEAN_DECK, 500).unwrap();
        assert_eq!(points, Some(1014));
        assert_eq!(measures.len(), 4);
        assert_eq!(measures["tpd"], 6.935673e-10);
        assert_eq!(measures["vmax"], 1.199844);
        assert_eq!(measures["tw"], 1.74357e-9);
        assert_eq!(measures["vf"], 1.176885);
    }

    #[test]
    fn time_points_below_the_floor_fail() {
        assert!(check(CLEAN, CLEAN_DECK, 1014).is_ok());
        assert!(message(check(CLEAN, CLEAN_DECK, 1015)).contains("1014 time points, fewer than 1015"));
    }

    #[test]
    fn a_transient_without_a_count_fails() {
        let log: String = CLEAN.lines().filter(|l| !l.contains("timepoints")).map(|l| format!("{l}\n")).collect();
        assert!(message(check(&log, CLEAN_DECK, 1)).contains("no time-point count"));
        assert!(check(&log, "* no analysis\nR1 a 0 1k\n.end\n", 1).is_ok());
    }

    #[test]
    fn aborted_log_fails_although_its_measures_look_well_formed() {
        let text = message(check(ABORTED, INCONSISTENT_DECK, 1));
        assert!(text.contains("an abort"), "{text}");
        assert!(text.contains("timestep too small"), "{text}");

        // the zero lines alone still fail as delays
        let measures = measures(ABORTED).unwrap();
        assert_eq!(measures["tpd"], 0.0);
        let mut run = with_measures(&[]);
        run.measures = measures;
        assert!(message(positive(&run, &["tpd"])).contains("tpd = 0e0 is not positive"));
    }

    #[test]
    fn garbled_values_fail() {
        for line in [
            "tpd                 =  3.5e-1O targ=  1.3e-09 trig=  1.0e-09",
            "tpd                 =  3.5e-10 targ=  garbage trig=  1.0e-09",
            "tpd                 =  3.5e-10 bytes",
            "tpd                 =   failed",
            "tpd                 =  nan",
            "tpd                 =  inf",
            "tpd                 =",
        ] {
            let log = CLEAN.replace("tpd                 =  6.935673e-10 targ=  1.743567e-09 trig=  1.050000e-09", line);
            assert_ne!(log, CLEAN);
            assert!(message(measures(&log)).contains("measure tpd is garbled"), "{line}");
        }
    }

    #[test]
    fn long_names_and_keyed_values_are_read() {
        let log = "\
abcdefghijklmnopqrstuvw_trig=  4.000000e-10 targ=  6.000000e-10 trig=  2.000000e-10
vav                 =  1.409515e-01 from=  1.000000e-09 to=  5.001000e-09
vmx                 =  1.326234e+00 at=  1.023000e-09
Stack = 0 bytes.
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
";
        let found = measures(log).unwrap();
        assert_eq!(found.len(), 3);
        assert_eq!(found["abcdefghijklmnopqrstuvw_trig"], 4e-10);
        assert_eq!(found["vav"], 0.1409515);
    }

    #[test]
    fn a_measure_printed_twice_fails() {
        let log = "tpd = 1e-9\ntpd = 2e-9\n";
        assert!(message(measures(log)).contains("printed twice"));
    }

    #[test]
    fn missing_or_zero_delays_fail() {
        let run = with_measures(&[("tphl", 3.5e-10), ("tplh", 0.0), ("slew", -1e-12)]);
        positive(&run, &["tphl"]).unwrap();
        let text = message(positive(&run, &["tphl", "tplh", "slew", "tpd"]));
        assert!(text.contains("tplh = 0e0 is not positive"), "{text}");
        assert!(text.contains("slew = -1e-12 is not positive"), "{text}");
        assert!(text.contains("tpd is missing"), "{text}");
        assert!(text.starts_with("ngspice run sample"), "{text}");
    }

    // texts that ngspice 45 printed for decks that provoked them
    #[test]
    fn every_failure_text_voids_the_log() {
        for (line, what) in [
            ("Error: measure  bad  trig(TARG) : out of interval", "an error"),
            (" .meas tran bad trig v(in) val=0.6 rise=1 targ v(out) val=5 rise=1 failed!", "a failed measure"),
            ("ERROR, library file cornerMOSlv.lib, section definition mos_xx not found", "an error"),
            ("run simulation(s) aborted", "an abort"),
            ("tran simulation(s) aborted", "an abort"),
            ("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with dm-instance d1", "timestep too small"),
            ("Warning: singular matrix:  check node c", "a singular matrix"),
            ("no simulations run!", "no simulation run"),
            ("could not find a valid modelname", "could not find"),
            ("Warning: 'r1 a 0' is not a valid resistor instance line, ignored!", "an ignored deck line"),
        ] {
            let log = CLEAN.replace("No. of Data Rows : 1014", &format!("No. of Data Rows : 1014\n{line}"));
            let text = message(check(&log, CLEAN_DECK, 1));
            assert!(text.contains(what), "{line}: {text}");
        }
    }

    #[test]
    fn garbled_time_point_count_fails() {
        let log = CLEAN.replace("Transient timepoints = 1014", "Transient timepoints = 10x4");
        assert!(message(check(&log, CLEAN_DECK, 1)).contains("time-point count is garbled"));
    }

    #[test]
    fn transients_are_found_in_either_form() {
        assert!(transient(CLEAN_DECK));
        assert!(transient(INCONSISTENT_DECK));
        assert!(!transient(".tran in the title\nR1 a 0 1k\n.op\n"));
        assert!(!transient("* transmission line\ntran a 0 b 0 z0=50 td=1n\n.op\n"));
    }

    // NGSPICE
    // These run ngspice with the kit's .spiceinit and fail without ngspice or PDK_ROOT.

    #[test]
    fn clean_deck_runs_through_ngspice() {
        let run = run(&runs_folder(), "clean", CLEAN_DECK, 500).unwrap();
        assert_eq!(run.points, Some(1014));
        positive(&run, &["tpd", "tw"]).unwrap();
        let init = std::fs::read_to_string(run.dir.join(".spiceinit")).unwrap();
        assert!(init.trim_end().ends_with("set num_threads=1"));
        assert!(init.contains("psp103.osdi"));
    }

    #[test]
    fn inconsistent_initial_condition_fails_the_run() {
        let text = message(run(&runs_folder(), "inconsistent_ic", INCONSISTENT_DECK, 1));
        assert!(text.starts_with("ngspice run inconsistent_ic"), "{text}");
        assert!(text.contains("an abort"), "{text}");
    }

    #[test]
    fn missing_include_fails_the_run() {
        let deck = include_str!("../tests/cases/spice/missing_include.sp");
        let text = message(run(&runs_folder(), "missing_include", deck, 1));
        assert!(text.starts_with("ngspice run missing_include exited with exit status: 1"), "{text}");
        assert!(text.contains("Could not find include file not_there.inc"), "{text}");
    }
}
