use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

static TEMPORARY: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);

pub const KIT: &str = "ihp-sg13g2";
pub const PITCH_MACRO: &str = "sg13g2_IOPadOut16mA";

// SLICE TEMPLATE
// Values in nm. The grid origin is half a pitch in from the slice corner.

// whole core rows, so the bank's inner edge lines up with the core rows; eight give the
// stage's strap devices and wider fingers room in the N and P bands
pub const ROW_HEIGHT: i64 = 3_780;
pub const DEPTH: i64 = 8 * ROW_HEIGHT;
pub const GRID_X: i64 = 480;
pub const GRID_Y: i64 = 420;
pub const GRID_X0: i64 = 240;
pub const GRID_Y0: i64 = 210;
pub const SIDE_KEEPOUT: i64 = 1_000;
// centre node rows of the supply rails, the same in every slice so that the
// Metal5 straps above them join across abutted slices
pub const VSS_RAIL_ROW: i32 = 21;
pub const VDD_RAIL_ROW: i32 = 46;
pub const STRAP_WIDTH: i64 = 3_000;
// a rail covers three node rows with a landing's margin
pub const RAIL_WIDTH: i64 = 1_050;

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Template {
    pub width: i64,
    pub depth: i64,
    pub lef: PathBuf,
}

impl Template {
    pub fn rows(&self) -> i32 {
        ((self.depth - GRID_Y0) / GRID_Y + 1) as i32
    }
}

pub fn io_lef_path(pdk_root: &Path, kit: &str) -> Result<PathBuf> {
    if kit != KIT {
        bail!("kit {kit} is not supported: shoreflop builds slices for {KIT} only");
    }
    let kit_dir = pdk_root.join(kit);
    if !kit_dir.is_dir() {
        bail!("kit {kit} not found under {}", pdk_root.display());
    }
    Ok(kit_dir.join("libs.ref/sg13g2_io/lef/sg13g2_io.lef"))
}

pub fn load(pdk_root: &Path, kit: &str) -> Result<Template> {
    let lef = io_lef_path(pdk_root, kit)?;
    let width = pad_pitch(&lef)?;
    Ok(Template {
        width,
        depth: DEPTH,
        lef,
    })
}

// The kit's sg13g2_io LEF ends without END LIBRARY, which lef21 refuses, so the
// line is appended in memory. lef21 parses only files, so the amended text goes
// to a temporary file; the kit's file is left alone.
pub fn pad_pitch(lef: &Path) -> Result<i64> {
    let text = std::fs::read_to_string(lef)
        .with_context(|| format!("cannot read the IO LEF {}", lef.display()))?;
    let mut text = text.trim_end().to_string();
    if !text.ends_with("END LIBRARY") {
        text.push_str("\nEND LIBRARY\n");
    }
    let amended = std::env::temp_dir().join(format!(
        "shoreflop-io-{}-{}.lef",
        std::process::id(),
        TEMPORARY.fetch_add(1, std::sync::atomic::Ordering::Relaxed)
    ));
    std::fs::write(&amended, &text).with_context(|| format!("cannot write {}", amended.display()))?;
    let parsed = lef21::LefLibrary::open(&amended);
    let _ = std::fs::remove_file(&amended);
    let library = parsed.map_err(|e| anyhow!("cannot parse the IO LEF {}: {e:?}", lef.display()))?;
    let pad = library
        .macros
        .iter()
        .find(|m| m.name == PITCH_MACRO)
        .ok_or_else(|| anyhow!("{} has no macro {PITCH_MACRO}", lef.display()))?;
    let (width, _) = pad
        .size
        .ok_or_else(|| anyhow!("{PITCH_MACRO} in {} has no SIZE", lef.display()))?;
    let nm = width * lef21::LefDecimal::new(1000, 0);
    let nm = nm
        .round()
        .to_string()
        .parse::<i64>()
        .map_err(|_| anyhow!("{PITCH_MACRO} has an unusable width {width}"))?;
    if nm <= 2 * SIDE_KEEPOUT || nm % 5 != 0 {
        bail!("{PITCH_MACRO} has an unusable width {width} um");
    }
    Ok(nm)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_root() -> PathBuf {
        PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into()))
    }

    #[test]
    fn reads_80um_from_the_kit() {
        let template = load(&kit_root(), KIT).unwrap();
        assert_eq!(template.width, 80_000);
        assert_eq!(template.depth, 30_240);
        assert_eq!(template.rows(), 72);
        assert_eq!(template.depth % ROW_HEIGHT, 0);
    }

    #[test]
    fn missing_lef_fails() {
        let error = pad_pitch(Path::new("tests/cases/no_such.lef")).unwrap_err();
        assert!(error.to_string().contains("cannot read the IO LEF"), "{error}");
    }

    #[test]
    fn garbled_lef_fails() {
        let error = pad_pitch(Path::new("tests/cases/garbled_io.lef")).unwrap_err();
        assert!(error.to_string().contains("cannot parse the IO LEF"), "{error}");
    }

    #[test]
    fn lef_without_the_pad_fails() {
        let error = pad_pitch(Path::new("tests/cases/io_without_pad.lef")).unwrap_err();
        assert!(error.to_string().contains("has no macro"), "{error}");
    }

    #[test]
    fn unknown_kit_fails() {
        let error = load(&kit_root(), "nokit").unwrap_err();
        assert!(error.to_string().contains("kit nokit is not supported"), "{error}");
    }
}
