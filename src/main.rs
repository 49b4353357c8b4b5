mod abstraction;
mod char;
mod circuit;
mod clock;
mod compare;
mod corner;
mod current;
mod datasheet;
mod devices;
mod energy;
mod flop;
mod gen;
mod geom;
mod jitter;
mod layout;
mod launch;
mod liberty;
mod library;
mod registered;
mod router;
mod settle;
mod sizing;
mod soa;
mod spice;
mod study;
mod sym;
mod template;
mod timing;
mod wiring;

use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{anyhow, bail, Context, Result};

const USAGE: &str = "\
usage:
  shoreflop gen [--ff KIND] [--stage inv|nand2|nor2|none] [--tristate] [--drive nx1|nx2|nx4]
                [--out DIR] [--devices FILE] [--kit KIT] [--liberty TYP_LIB]
  shoreflop variants [--out FILE] [--also SYM ...]
  shoreflop route CELL_DIR [--out DIR] [--devices DIR]
  shoreflop abstract CELL_DIR [--gds FILE] [--out DIR]
  shoreflop size [--tristate] [--n-width NM] [--out DIR] [--workers N] [--rounds N] [--extracted NETLIST]
  shoreflop size --registered [--out DIR] [--workers N]
  shoreflop soa --emitters N [--three-state] [--log FILE]
  shoreflop char --corner typ|slow|fast [--cells A,B] [--out DIR] [--extracted DIR] [--views DIR] [--datasheet]
  shoreflop settle CELL --corner typ|slow|fast [--extracted DIR] [--out DIR] [--workers N]
  shoreflop datasheet [--figures DIR] [--routes DIR] [--current DIR] [--out FILE] [--run TEXT]
  shoreflop current CELL --rate MBPS|--rate-from DATASHEET [--netlist FILE] [--bench FILE] [--routes FILE]
                    [--out DIR] [--log FILE]
  shoreflop clock-length ROUTE_REPORT ROUTE_REPORT ...
  shoreflop timing-bench --rate-from DATASHEET [--out FILE]
  shoreflop timing --rate-from DATASHEET [--dir DIR] [--vdd V]
  shoreflop jitter [--dir DIR] [--header FILE] [--netlist FILE] [--vdd V]
  shoreflop compare [--out FILE] [--lib DIR] [--views DIR] [--runs DIR]
  shoreflop energy-check CELL --corner typ|slow|fast [--lib DIR] [--extracted DIR] [--out DIR]
  shoreflop cells";

struct Arguments {
    positional: Vec<String>,
    options: Vec<(String, Option<String>)>,
}

const FLAGS: [&str; 3] = ["--tristate", "--three-state", "--datasheet"];

fn parse(words: &[String]) -> Result<Arguments> {
    let mut positional = vec![];
    let mut options = vec![];
    let mut k = 0;
    while k < words.len() {
        let word = &words[k];
        if let Some(stripped) = word.strip_prefix("--") {
            if FLAGS.contains(&word.as_str()) {
                options.push((stripped.to_string(), None));
            } else {
                let value = words.get(k + 1).ok_or_else(|| anyhow!("{word} needs a value"))?;
                options.push((stripped.to_string(), Some(value.clone())));
                k += 1;
            }
        } else {
            positional.push(word.clone());
        }
        k += 1;
    }
    Ok(Arguments { positional, options })
}

impl Arguments {
    fn value(&self, name: &str) -> Option<&str> {
        self.options.iter().find(|(n, _)| n == name).and_then(|(_, v)| v.as_deref())
    }

    fn values(&self, name: &str) -> Vec<&str> {
        self.options.iter().filter(|(n, _)| n == name).filter_map(|(_, v)| v.as_deref()).collect()
    }

    fn flag(&self, name: &str) -> bool {
        self.options.iter().any(|(n, _)| n == name)
    }

    fn only(&self, allowed: &[&str]) -> Result<()> {
        for (name, _) in &self.options {
            if !allowed.contains(&name.as_str()) {
                bail!("unknown option --{name}");
            }
        }
        Ok(())
    }
}

fn cell_name(dir: &Path) -> Result<String> {
    dir.file_name()
        .and_then(|n| n.to_str())
        .map(|n| n.to_string())
        .ok_or_else(|| anyhow!("{} is not a cell folder", dir.display()))
}

// COMMANDS

fn gen(args: &Arguments) -> Result<()> {
    args.only(&["ff", "stage", "tristate", "drive", "out", "devices", "kit", "liberty"])?;
    let options = library::options_from(args.value("ff"), args.value("stage"), args.flag("tristate"), args.value("drive"))?;
    let row = library::lookup(&options);
    let (name, out) = match (row, args.value("out")) {
        (Some(row), Some(out)) => (row.name.to_string(), PathBuf::from(out)),
        (Some(row), None) => (row.name.to_string(), Path::new("cells").join(row.name)),
        (None, Some(out)) => (cell_name(Path::new(out))?, PathBuf::from(out)),
        (None, None) => bail!("these options match no cell of the library; give --out to name the cell"),
    };
    let kit = args.value("kit").unwrap_or(template::KIT);
    let root = std::env::var("PDK_ROOT").map_err(|_| anyhow!("PDK_ROOT is not set"))?;
    let template = template::load(Path::new(&root), kit)?;
    let table = devices::DeviceTable::load(Path::new(args.value("devices").unwrap_or("build/devices/devices.json")))?;

    let mut circuit = circuit::build(&name, &options)?;
    let sym = gen::floorplan(&mut circuit, &template, &table)?;
    circuit.check()?;

    std::fs::create_dir_all(&out).with_context(|| format!("cannot create {}", out.display()))?;
    let power = gen::power_lines(&circuit);
    gen::check_landings(&sym, &power, &table)?;
    std::fs::write(out.join(format!("{name}.sym")), sym::SymFile { sym, power }.write())?;
    std::fs::write(out.join(format!("{name}.cdl")), circuit.cdl())?;
    let specify = match args.value("liberty") {
        Some(path) => Some(liberty::specify(&liberty::read(Path::new(path))?, &name)?),
        None => None,
    };
    std::fs::write(out.join(format!("{name}.v")), circuit.verilog(specify.as_deref()))?;
    Ok(())
}

fn variants(args: &Arguments) -> Result<()> {
    args.only(&["out", "also"])?;
    let mut all = BTreeSet::new();
    for row in &library::CELLS {
        if let Ok(c) = circuit::build(row.name, &row.options) {
            all.extend(c.variants());
        }
    }
    all.insert(circuit::DECAP_N);
    all.insert(circuit::DECAP_P);
    all.insert(circuit::TIE_N);
    all.insert(circuit::TIE_P);
    for extra in args.values("also") {
        let sym = sym::SymFile::load(Path::new(extra))?.sym;
        for placement in &sym.devices {
            all.insert(circuit::Variant::from_name(&placement.variant)?);
        }
    }
    let list: Vec<_> = all.into_iter().collect();
    let text = devices::variants_json(&list);
    match args.value("out") {
        Some(path) => {
            if let Some(parent) = Path::new(path).parent() {
                std::fs::create_dir_all(parent)?;
            }
            std::fs::write(path, text).with_context(|| format!("cannot write {path}"))?;
        }
        None => print!("{text}"),
    }
    Ok(())
}

fn route(args: &Arguments) -> Result<()> {
    args.only(&["out", "devices"])?;
    let dir = PathBuf::from(args.positional.first().ok_or_else(|| anyhow!("route needs a cell folder"))?);
    let name = cell_name(&dir)?;
    let devices_dir = PathBuf::from(args.value("devices").unwrap_or("build/devices"));
    let table = devices::DeviceTable::load(&devices_dir.join("devices.json"))?;
    let out = PathBuf::from(args.value("out").unwrap_or("build/gds"));
    layout::route_cell(&dir.join(format!("{name}.sym")), &table, &devices_dir.join("devices.gds"), &out)
}

fn abstract_command(args: &Arguments) -> Result<()> {
    args.only(&["gds", "out"])?;
    let dir = PathBuf::from(args.positional.first().ok_or_else(|| anyhow!("abstract needs a cell folder"))?);
    let name = cell_name(&dir)?;
    let gds = args
        .value("gds")
        .map(PathBuf::from)
        .unwrap_or_else(|| Path::new("build/gds").join(format!("{name}.gds")));
    let out = args
        .value("out")
        .map(PathBuf::from)
        .unwrap_or_else(|| Path::new("build/views").join(&name));
    abstraction::abstract_cell(&dir, &gds, &out)
}

fn size(args: &Arguments) -> Result<()> {
    args.only(&["tristate", "n-width", "out", "workers", "rounds", "extracted", "registered"])?;
    let number = |name: &str, default: usize| -> Result<usize> {
        match args.value(name) {
            Some(text) => text.parse().map_err(|_| anyhow!("--{name} needs a whole number, not {text}")),
            None => Ok(default),
        }
    };
    if args.flag("registered") {
        let out = args.value("out").map(PathBuf::from).unwrap_or_else(|| Path::new("build/sizing").join(registered::CELL));
        let report = registered::run(&out, &registered::grid(), number("workers", 4)?.max(1))?;
        std::fs::write(out.join("report.md"), &report)?;
        print!("{report}");
        return Ok(());
    }
    let tristate = args.flag("tristate");
    let options = study::StudyOptions {
        out: args.value("out").map(PathBuf::from).unwrap_or_else(|| Path::new("build/sizing").join(sizing::stage_cell(tristate))),
        tristate,
        n_width: number("n-width", 10000)? as u32,
        workers: number("workers", 4)?.max(1),
        rounds: number("rounds", 6)?.max(1),
    };
    match args.value("extracted") {
        Some(netlist) => print!("{}", study::check_extracted(&options, Path::new(netlist))?),
        None => print!("{}", study::run(&options)?),
    }
    Ok(())
}

fn cells() -> Result<()> {
    for row in &library::CELLS {
        let built = circuit::build(row.name, &row.options).is_ok();
        println!("{} {} {}", row.name, if built { "built" } else { "unbuilt" }, row.function);
    }
    Ok(())
}

fn char_command(args: &Arguments) -> Result<()> {
    args.only(&["corner", "cells", "out", "extracted", "views", "datasheet"])?;
    let corner = args.value("corner").ok_or_else(|| anyhow!("char needs --corner typ, slow or fast"))?;
    let cells: Vec<String> = match args.value("cells") {
        Some(list) => list.split(',').map(str::to_string).collect(),
        None => char::CELLS.iter().map(|name| name.to_string()).collect(),
    };
    char::command(
        corner,
        &cells,
        Path::new(args.value("extracted").unwrap_or("build/extracted")),
        Path::new(args.value("views").unwrap_or("build/views")),
        Path::new(args.value("out").unwrap_or("build/lib")),
        args.flag("datasheet"),
    )
}

// the PRBS7 settling rate of a registered cell with a stage, at one corner
fn settle_command(args: &Arguments) -> Result<()> {
    args.only(&["corner", "extracted", "out", "workers"])?;
    let cell = args.positional.first().ok_or_else(|| anyhow!("settle needs a cell"))?;
    let corner = args.value("corner").ok_or_else(|| anyhow!("settle needs --corner typ, slow or fast"))?;
    let workers = match args.value("workers") {
        Some(text) => text.parse::<usize>().map_err(|_| anyhow!("--workers needs a whole number, not {text}"))?.max(1),
        None => 1,
    };
    settle::command(
        cell,
        corner,
        Path::new(args.value("extracted").unwrap_or("build/extracted")),
        Path::new(args.value("out").unwrap_or("build/datasheet")),
        workers,
    )
}

// doc/datasheet.md from char's figures of every corner and the route reports
fn datasheet_command(args: &Arguments) -> Result<()> {
    args.only(&["figures", "routes", "current", "out", "run"])?;
    let figures = Path::new(args.value("figures").unwrap_or("build/datasheet"));
    let routes = Path::new(args.value("routes").unwrap_or("build/gds"));
    let metered = Path::new(args.value("current").unwrap_or("build/current"));
    let mut corners = vec![];
    for corner in ["typ", "slow", "fast"] {
        let path = figures.join(format!("char_{corner}.json"));
        let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        corners.push(serde_json::from_str(&text).with_context(|| format!("{} is not JSON", path.display()))?);
    }
    let typ: &serde_json::Value = &corners[0];
    let names: Vec<String> = typ
        .get("cells")
        .and_then(|cells| cells.as_object())
        .ok_or_else(|| anyhow!("the typ figures name no cells"))?
        .keys()
        .cloned()
        .collect();

    // current limits of the metered runs of make check-current
    let mut limits = std::collections::BTreeMap::new();
    for name in names {
        let limit = current::metered_limit(&name, metered, routes)?;
        limits.insert(name, limit);
    }
    // the registered cells, from the committed Liberty
    let mut libraries = vec![];
    for corner in ["typ", "slow", "fast"] {
        let mut figures = liberty::FlopFiguresOf::new();
        for family in [char::LIBRARY, char::PAD_LIBRARY] {
            let path = Path::new("lib").join(format!("{}.lib", char::family_name(family, &char::corner(corner)?)));
            figures.extend(liberty::registered_figures(&liberty::read(&path)?)?);
        }
        libraries.push((corner.to_string(), figures));
    }
    // and their PRBS7 rates, from shoreflop settle
    let mut prbs = std::collections::BTreeMap::new();
    for name in libraries[0].1.keys() {
        if current::circuit_of(name)?.drive.is_none() {
            continue;
        }
        limits.insert(name.clone(), current::metered_limit(name, metered, routes)?);
        let mut rates = std::collections::BTreeMap::new();
        for corner in ["typ", "slow", "fast"] {
            rates.insert(corner.to_string(), settle::read_rate(figures, name, corner)?);
        }
        prbs.insert(name.clone(), rates);
    }

    let run = args.value("run").unwrap_or("`make datasheet`");
    let mut text = datasheet::table(&corners, &limits, run)?;
    text += &datasheet::registered_table(&libraries, &limits, &prbs)?;
    let out = args.value("out").unwrap_or("doc/datasheet.md");
    std::fs::write(out, text).with_context(|| format!("cannot write {out}"))
}

// doc/comparison.md: our cells beside the kit's, from the committed Liberty
fn compare_command(args: &Arguments) -> Result<()> {
    args.only(&["out", "lib", "views", "runs"])?;
    compare::command(
        Path::new(args.value("out").unwrap_or("doc/comparison.md")),
        Path::new(args.value("lib").unwrap_or("lib")),
        Path::new(args.value("views").unwrap_or("cells")),
        Path::new(args.value("runs").unwrap_or("build/compare")),
    )
}

// a second simulation of the A-to-Y energy at the slowest index slew
fn energy_check(args: &Arguments) -> Result<()> {
    args.only(&["corner", "lib", "extracted", "out"])?;
    let cell = args.positional.first().ok_or_else(|| anyhow!("energy-check needs a cell"))?;
    let corner = char::corner(args.value("corner").ok_or_else(|| anyhow!("energy-check needs --corner"))?)?;
    energy::command(
        cell,
        &corner,
        Path::new(args.value("lib").unwrap_or("lib")),
        Path::new(args.value("extracted").unwrap_or("build/extracted")),
        Path::new(args.value("out").unwrap_or("build/energy-check")),
    )
}

// the power-path check: the SOA bench on a metered copy of the extracted cell
fn current_command(args: &Arguments) -> Result<()> {
    args.only(&["rate", "rate-from", "netlist", "bench", "routes", "out", "log"])?;
    let cell = args.positional.first().ok_or_else(|| anyhow!("current needs a cell"))?;
    let rate = match (args.value("rate"), args.value("rate-from")) {
        (Some(text), None) => current::rate_from(text)?,
        (None, Some(path)) => {
            let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {path}"))?;
            current::datasheet_rate(&text, cell).with_context(|| path.to_string())?
        }
        _ => bail!("current needs either --rate MBPS or --rate-from DATASHEET"),
    };
    let given = |name: &str, default: PathBuf| args.value(name).map(PathBuf::from).unwrap_or(default);
    let paths = current::Paths {
        netlist: given("netlist", Path::new("build/extracted").join(format!("{cell}.spice"))),
        bench: given("bench", Path::new("benches").join(format!("soa_{cell}.sp"))),
        routes: given("routes", Path::new("build/gds").join(format!("{cell}.route.txt"))),
        out: given("out", PathBuf::from("build/current")),
        log: args.value("log").map(PathBuf::from),
    };
    current::command(cell, &paths, rate)
}

// the timing bench of shodfr_bt at the datasheet's maximum rate
fn timing_rate(args: &Arguments) -> Result<(f64, String)> {
    let path = args.value("rate-from").ok_or_else(|| anyhow!("the timing bench needs --rate-from DATASHEET"))?;
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {path}"))?;
    Ok((timing::datasheet_rate(&text).with_context(|| path.to_string())?, path.to_string()))
}

fn timing_bench(args: &Arguments) -> Result<()> {
    args.only(&["rate-from", "out"])?;
    let (rate, source) = timing_rate(args)?;
    let deck = timing::deck(rate, &source)?;
    match args.value("out") {
        Some(path) => std::fs::write(path, deck).with_context(|| format!("cannot write {path}")),
        None => {
            print!("{deck}");
            Ok(())
        }
    }
}

// signoff's post command of the timing bench: the run's folder and VDD come from signoff
fn timing_command(args: &Arguments) -> Result<()> {
    args.only(&["rate-from", "dir", "vdd"])?;
    let (rate, _) = timing_rate(args)?;
    let dir = match args.value("dir") {
        Some(dir) => PathBuf::from(dir),
        None => PathBuf::from(std::env::var("SIGNOFF_DIR").map_err(|_| anyhow!("timing needs --dir DIR when SIGNOFF_DIR is not set"))?),
    };
    let vdd = timing::vdd_from(args.value("vdd").map(str::to_string).or_else(|| std::env::var("SIGNOFF_VDD").ok()).as_deref())?;
    let (figures, shares) = timing::read(&dir, rate, vdd).with_context(|| format!("timing: {}", dir.display()))?;
    print!("{}", timing::report(&figures, &shares)?);
    Ok(())
}

// signoff's command bench of the ripple race; each path may come from signoff's environment
fn jitter_command(args: &Arguments) -> Result<()> {
    args.only(&["dir", "header", "netlist", "vdd"])?;
    let given = |option: &str, variable: &str| -> Result<PathBuf> {
        match args.value(option) {
            Some(path) => Ok(PathBuf::from(path)),
            None => std::env::var(variable)
                .map(PathBuf::from)
                .map_err(|_| anyhow!("jitter needs --{option} when {variable} is not set")),
        }
    };
    let root = std::env::var("PDK_ROOT").map_err(|_| anyhow!("PDK_ROOT is not set"))?;
    let paths = jitter::Paths {
        header: given("header", "SIGNOFF_HEADER")?,
        netlist: given("netlist", "SIGNOFF_NETLIST")?,
        kit: jitter::kit_netlist(Path::new(&root))?,
        dir: given("dir", "SIGNOFF_DIR")?,
    };
    let vdd = timing::vdd_from(args.value("vdd").map(str::to_string).or_else(|| std::env::var("SIGNOFF_VDD").ok()).as_deref())?;
    let figures = jitter::run(&paths, vdd)?;
    print!("{}", jitter::report(&figures)?);
    Ok(())
}

fn main() -> ExitCode {
    let words: Vec<String> = std::env::args().skip(1).collect();
    let Some(command) = words.first() else {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    };
    let result = parse(&words[1..]).and_then(|args| match command.as_str() {
        "gen" => gen(&args),
        "variants" => variants(&args),
        "route" => route(&args),
        "abstract" => abstract_command(&args),
        "size" => size(&args),
        "cells" => cells(),
        "char" => char_command(&args),
        "settle" => settle_command(&args),
        "datasheet" => datasheet_command(&args),
        "current" => current_command(&args),
        "timing-bench" => timing_bench(&args),
        "timing" => timing_command(&args),
        "jitter" => jitter_command(&args),
        "compare" => compare_command(&args),
        "energy-check" => energy_check(&args),
        "clock-length" => args.only(&[]).and_then(|()| {
            let paths: Vec<&str> = args.positional.iter().map(String::as_str).collect();
            clock::command(&paths)
        }),
        "soa" => args
            .only(&["emitters", "log", "three-state"])
            .and_then(|()| soa::command(args.value("emitters"), args.value("log"), args.flag("three-state"))),
        "help" | "--help" | "-h" => {
            println!("{USAGE}");
            Ok(())
        }
        other => Err(anyhow!("unknown command {other}\n{USAGE}")),
    });
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("shoreflop: {error:#}");
            ExitCode::FAILURE
        }
    }
}
