use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde::{Deserialize, Serialize};

use crate::circuit::{Kind, Variant};
use crate::geom::{Layer, Rect};
use crate::template::{GRID_X, GRID_X0, GRID_Y, GRID_Y0};

// The table that scripts/devices.py writes beside devices.gds

#[derive(Clone, Debug, Deserialize)]
pub struct GridSpec {
    pub px: i64,
    pub py: i64,
    pub x0: i64,
    pub y0: i64,
}

#[derive(Clone, Debug, Deserialize)]
pub struct ShapeSpec {
    pub layer: String,
    pub rect: [i64; 4],
    pub terminal: Option<String>,
}

#[derive(Clone, Debug, Deserialize)]
pub struct AccessCell {
    pub cell: String,
    pub cols: i32,
    pub rows: i32,
    pub terminals: BTreeMap<String, Vec<[i32; 2]>>,
    pub shapes: Vec<ShapeSpec>,
    // side of the square power landing that every listed node of a strapped terminal takes
    #[serde(default)]
    pub landing_nm: Option<i64>,
}

#[derive(Clone, Debug, Deserialize)]
pub struct DeviceTable {
    pub grid: GridSpec,
    pub devices: BTreeMap<String, AccessCell>,
}

#[derive(Serialize)]
struct VariantRow {
    name: String,
    kind: &'static str,
    #[serde(skip_serializing_if = "Option::is_none")]
    w_nm: Option<u32>,
    #[serde(skip_serializing_if = "Option::is_none")]
    l_nm: Option<u32>,
    #[serde(skip_serializing_if = "Option::is_none")]
    ng: Option<u32>,
    #[serde(skip_serializing_if = "Option::is_none")]
    nx: Option<u32>,
    #[serde(skip_serializing_if = "Option::is_none")]
    strap: Option<bool>,
}

pub fn variants_json(variants: &[Variant]) -> String {
    let rows: Vec<VariantRow> = variants
        .iter()
        .map(|v| {
            let kind = match v.kind {
                Kind::Nmos => "nmos",
                Kind::Pmos => "pmos",
                Kind::Npn => "npn13G2",
                Kind::Ntap1 => "ntap1",
                Kind::Ptap1 => "ptap1",
                Kind::Rsil => "rsil",
            };
            let mos = matches!(v.kind, Kind::Nmos | Kind::Pmos);
            let sized = v.kind != Kind::Npn;
            VariantRow {
                name: v.name(),
                kind,
                w_nm: sized.then_some(v.w_nm),
                l_nm: sized.then_some(v.l_nm),
                ng: mos.then_some(v.ng),
                nx: (!sized).then_some(v.nx),
                strap: (mos && v.strap).then_some(true),
            }
        })
        .collect();
    let mut text = serde_json::to_string_pretty(&serde_json::json!({ "variants": rows })).unwrap();
    text.push('\n');
    text
}

impl DeviceTable {
    pub fn load(path: &Path) -> Result<DeviceTable> {
        let text = std::fs::read_to_string(path).with_context(|| {
            format!("cannot read the device table {} (run scripts/devices.py first)", path.display())
        })?;
        let table: DeviceTable = serde_json::from_str(&text)
            .with_context(|| format!("cannot parse the device table {}", path.display()))?;
        table.check()?;
        Ok(table)
    }

    fn check(&self) -> Result<()> {
        let g = &self.grid;
        if (g.px, g.py, g.x0, g.y0) != (GRID_X, GRID_Y, GRID_X0, GRID_Y0) {
            bail!("the device table uses another routing grid ({} {} {} {})", g.px, g.py, g.x0, g.y0);
        }
        for (name, cell) in &self.devices {
            if cell.cols <= 0 || cell.rows <= 0 {
                bail!("device {name} has an empty outline");
            }
            for (terminal, nodes) in &cell.terminals {
                if nodes.is_empty() {
                    bail!("device {name} terminal {terminal} has no access node");
                }
                for [i, j] in nodes {
                    if *i < 0 || *j < 0 || *i >= cell.cols || *j >= cell.rows {
                        bail!("device {name} terminal {terminal} node ({i}, {j}) lies outside its outline");
                    }
                }
            }
            for shape in &cell.shapes {
                if Layer::from_name(&shape.layer).is_none() {
                    bail!("device {name} has a shape on unknown layer {}", shape.layer);
                }
                if let Some(t) = &shape.terminal {
                    if !cell.terminals.contains_key(t) {
                        bail!("device {name} has a shape of unknown terminal {t}");
                    }
                }
            }
        }
        Ok(())
    }

    pub fn get(&self, variant: &Variant) -> Result<&AccessCell> {
        let name = variant.name();
        let cell = self
            .devices
            .get(&name)
            .ok_or_else(|| anyhow!("device table has no access cell for {name}"))?;
        for terminal in variant.terminals() {
            if !cell.terminals.contains_key(*terminal) {
                bail!("access cell of {name} has no terminal {terminal}");
            }
        }
        Ok(cell)
    }
}

impl ShapeSpec {
    pub fn rect(&self) -> Rect {
        Rect::new(self.rect[0], self.rect[1], self.rect[2], self.rect[3])
    }

    pub fn layer(&self) -> Layer {
        Layer::from_name(&self.layer).expect("layer checked on load")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn variants_json_writes_rsil_with_its_sizes() {
        let text = variants_json(&[Variant::rsil(500, 8000)]);
        let rows: serde_json::Value = serde_json::from_str(&text).unwrap();
        let row = &rows["variants"][0];
        assert_eq!(row["name"], "rsil_w500_l8000");
        assert_eq!(row["kind"], "rsil");
        assert_eq!(row["w_nm"], 500);
        assert_eq!(row["l_nm"], 8000);
        assert!(row.get("ng").is_none() && row.get("nx").is_none());
        assert!(row.get("strap").is_none());
    }

    fn access_cell(extra: &str) -> serde_json::Result<AccessCell> {
        serde_json::from_str(&format!(
            r#"{{"cell": "sf_nmos_w2000_l130_ng1_strap", "cols": 5, "rows": 15, "terminals": {{}}, "shapes": []{extra}}}"#
        ))
    }

    #[test]
    fn landing_is_read_only_where_the_table_gives_it() {
        assert_eq!(access_cell(r#", "landing_nm": 1700"#).unwrap().landing_nm, Some(1700));
        assert_eq!(access_cell("").unwrap().landing_nm, None);
        assert_eq!(access_cell(r#", "landing_nm": null"#).unwrap().landing_nm, None);
        for garbled in [r#", "landing_nm": "1700""#, r#", "landing_nm": 1700.5"#, r#", "landing_nm": true"#] {
            assert!(access_cell(garbled).is_err(), "{garbled}");
        }
    }

    #[test]
    fn variants_json_flags_only_strap_variants() {
        let text = variants_json(&[Variant::mos_strap(Kind::Nmos, 17000, 130, 10), Variant::mos(Kind::Nmos, 17000, 130, 17)]);
        let rows: serde_json::Value = serde_json::from_str(&text).unwrap();
        let strap = &rows["variants"][0];
        assert_eq!(strap["name"], "nmos_w17000_l130_ng10_strap");
        assert_eq!(strap["strap"], true);
        assert_eq!(strap["ng"], 10);
        let plain = &rows["variants"][1];
        assert_eq!(plain["name"], "nmos_w17000_l130_ng17");
        assert!(plain.get("strap").is_none());
    }
}
