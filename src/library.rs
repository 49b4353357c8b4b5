use anyhow::{bail, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Stage {
    None,
    Inv,
    Nand2,
    Nor2,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum FlipFlop {
    Dfr,
    Dfs,
    Dfre,
    Sdfr,
    Sdfrse,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Drive {
    Nx1,
    Nx2,
    Nx4,
}

impl Drive {
    pub fn emitters(&self) -> u32 {
        match self {
            Drive::Nx1 => 1,
            Drive::Nx2 => 2,
            Drive::Nx4 => 4,
        }
    }

    // the largest load of the index, and Liberty's max_capacitance
    pub fn rated_load_pf(&self) -> f64 {
        match self {
            Drive::Nx1 => 0.5,
            Drive::Nx2 => 1.0,
            Drive::Nx4 => 2.0,
        }
    }

    pub fn parse(text: &str) -> Result<Drive> {
        Ok(match text {
            "nx1" => Drive::Nx1,
            "nx2" => Drive::Nx2,
            "nx4" => Drive::Nx4,
            _ => bail!("unknown drive {text} (nx1, nx2 or nx4)"),
        })
    }
}

impl Stage {
    pub fn parse(text: &str) -> Result<Stage> {
        Ok(match text {
            "none" => Stage::None,
            "inv" => Stage::Inv,
            "nand2" => Stage::Nand2,
            "nor2" => Stage::Nor2,
            _ => bail!("unknown stage {text} (none, inv, nand2 or nor2)"),
        })
    }
}

impl FlipFlop {
    pub fn parse(text: &str) -> Result<FlipFlop> {
        Ok(match text {
            "dfr" => FlipFlop::Dfr,
            "dfs" => FlipFlop::Dfs,
            "dfre" => FlipFlop::Dfre,
            "sdfr" => FlipFlop::Sdfr,
            "sdfrse" => FlipFlop::Sdfrse,
            _ => bail!("unknown flip-flop {text} (dfr, dfs, dfre, sdfr or sdfrse)"),
        })
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Options {
    pub flip_flop: Option<FlipFlop>,
    pub stage: Stage,
    pub tristate: bool,
    pub drive: Option<Drive>,
}

pub struct Row {
    pub name: &'static str,
    pub options: Options,
    pub function: &'static str,
}

const fn row(
    name: &'static str,
    flip_flop: Option<FlipFlop>,
    stage: Stage,
    tristate: bool,
    drive: Option<Drive>,
    function: &'static str,
) -> Row {
    Row {
        name,
        options: Options {
            flip_flop,
            stage,
            tristate,
            drive,
        },
        function,
    }
}

// THE LIBRARY
// Build order follows the table; a row is generated once its parts exist.

pub const CELLS: [Row; 12] = [
    row("shbinv_nx1", None, Stage::Inv, false, Some(Drive::Nx1), "Y = !A"),
    row("shbtri_nx1", None, Stage::Inv, true, Some(Drive::Nx1), "Y = !A when TE_B = 0, Z when TE_B = 1"),
    row("shdfr", Some(FlipFlop::Dfr), Stage::None, false, None, "Q = D at CLK rise, RESET_B low clears"),
    row("shodfr_bt", Some(FlipFlop::Dfr), Stage::Inv, false, Some(Drive::Nx2), "PAD = stored D"),
    row("shbnand2", None, Stage::Nand2, false, Some(Drive::Nx1), "Y = !(A & B)"),
    row("shbnor2", None, Stage::Nor2, false, Some(Drive::Nx1), "Y = !(A | B)"),
    row("shdfs", Some(FlipFlop::Dfs), Stage::None, false, None, "Q = D at CLK rise, SET_B low sets"),
    row("shdfre", Some(FlipFlop::Dfre), Stage::None, false, None, "Q = D at CLK rise when DE, RESET_B low clears"),
    row("shsdfr", Some(FlipFlop::Sdfr), Stage::None, false, None, "scan flip-flop with RESET_B"),
    row("shodfrse_bt", Some(FlipFlop::Sdfrse), Stage::Inv, false, Some(Drive::Nx2), "scan, SET_B, RESET_B, DE, PAD"),
    row("shodfr_bt_nx4", Some(FlipFlop::Dfr), Stage::Inv, false, Some(Drive::Nx4), "shodfr_bt at Nx = 4"),
    row("shodfrse_bt_tri_nx4", Some(FlipFlop::Sdfrse), Stage::Inv, true, Some(Drive::Nx4), "shodfrse_bt with PAD in Z under TE_B"),
];

pub fn lookup(options: &Options) -> Option<&'static Row> {
    CELLS.iter().find(|r| &r.options == options)
}

// Options as the command line gives them, with the table's defaults: a
// registered cell has a stage at Nx = 2, a bare stage has Nx = 1.
pub fn options_from(
    flip_flop: Option<&str>,
    stage: Option<&str>,
    tristate: bool,
    drive: Option<&str>,
) -> Result<Options> {
    let flip_flop = flip_flop.map(FlipFlop::parse).transpose()?;
    let stage = match stage {
        Some(text) => Stage::parse(text)?,
        None if flip_flop.is_some() => Stage::Inv,
        None => bail!("give --stage or --ff"),
    };
    if stage == Stage::None && flip_flop.is_none() {
        bail!("--stage none needs --ff");
    }
    let drive = match (stage, drive) {
        (Stage::None, Some(_)) => bail!("--drive needs a stage"),
        (Stage::None, None) => None,
        (_, Some(text)) => Some(Drive::parse(text)?),
        (_, None) if flip_flop.is_some() => Some(Drive::Nx2),
        (_, None) => Some(Drive::Nx1),
    };
    if tristate && stage == Stage::None {
        bail!("--tristate needs a stage");
    }
    Ok(Options {
        flip_flop,
        stage,
        tristate,
        drive,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_plan_commands_find_their_rows() {
        let cases = [
            (None, Some("inv"), false, Some("nx1"), "shbinv_nx1"),
            (None, Some("inv"), true, Some("nx1"), "shbtri_nx1"),
            (Some("dfr"), Some("none"), false, None, "shdfr"),
            (Some("dfr"), None, false, Some("nx2"), "shodfr_bt"),
            (None, Some("nand2"), false, Some("nx1"), "shbnand2"),
            (None, Some("nor2"), false, Some("nx1"), "shbnor2"),
            (Some("sdfrse"), None, false, None, "shodfrse_bt"),
            (Some("dfr"), None, false, Some("nx4"), "shodfr_bt_nx4"),
            (Some("sdfrse"), None, true, Some("nx4"), "shodfrse_bt_tri_nx4"),
        ];
        for (ff, stage, tri, drive, name) in cases {
            let options = options_from(ff, stage, tri, drive).unwrap();
            assert_eq!(lookup(&options).map(|r| r.name), Some(name));
        }
    }

    #[test]
    fn options_off_the_table_find_nothing() {
        let options = options_from(None, Some("inv"), true, Some("nx4")).unwrap();
        assert!(lookup(&options).is_none());
    }

    #[test]
    fn names_are_unique() {
        for (k, a) in CELLS.iter().enumerate() {
            for b in &CELLS[k + 1..] {
                assert_ne!(a.name, b.name);
                assert_ne!(a.options, b.options);
            }
        }
    }

    #[test]
    fn bad_options_fail() {
        assert!(options_from(None, Some("inv"), false, Some("nx3")).is_err());
        assert!(options_from(None, None, false, None).is_err());
        assert!(options_from(Some("dfx"), None, false, None).is_err());
        assert!(options_from(None, Some("none"), false, None).is_err());
    }
}
