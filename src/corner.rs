use std::fmt::Write as _;

// PROCESS CORNERS
// The names and conditions of the library's corners; the model sections are
// those of the kit's corner libraries.

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Corner {
    pub name: &'static str,
    pub mos: &'static str,
    pub hbt: &'static str,
    pub res: &'static str,
    pub vdd: f64,
    pub temp: f64,
}

pub const TYP: Corner = Corner { name: "typ", mos: "tt", hbt: "typ", res: "typ", vdd: 1.2, temp: 25.0 };
pub const SLOW: Corner = Corner { name: "slow", mos: "ss", hbt: "wcs", res: "wcs", vdd: 1.08, temp: 125.0 };
pub const FAST: Corner = Corner { name: "fast", mos: "ff", hbt: "bcs", res: "bcs", vdd: 1.32, temp: -40.0 };
pub const SLOW_COLD: Corner = Corner { name: "slow_cold", mos: "ss", hbt: "wcs", res: "wcs", vdd: 1.08, temp: -40.0 };
pub const FS: Corner = Corner { name: "fs", mos: "fs", hbt: "typ", res: "typ", vdd: 1.2, temp: 25.0 };
pub const SF: Corner = Corner { name: "sf", mos: "sf", hbt: "typ", res: "typ", vdd: 1.2, temp: 25.0 };

pub const ALL: [Corner; 6] = [TYP, SLOW, FAST, SLOW_COLD, FS, SF];

// The stress points of the safe-operating-area rows: 1.32 V at both ends of
// the temperature range, on typical, slow and fast devices.
pub fn soa_points() -> Vec<Corner> {
    let mut points = vec![];
    for base in [TYP, SLOW, FAST] {
        for temp in [-40.0, 125.0] {
            points.push(Corner { vdd: 1.32, temp, ..base });
        }
    }
    points
}

impl Corner {
    pub fn label(&self) -> String {
        format!("{} {:.2} V {} °C", self.name, self.vdd, self.temp)
    }

    // model sections, temperature and the supply as the parameter vdd
    pub fn header(&self) -> String {
        let mut out = String::new();
        writeln!(out, ".lib cornerMOSlv.lib mos_{}", self.mos).unwrap();
        writeln!(out, ".lib cornerHBT.lib hbt_{}", self.hbt).unwrap();
        writeln!(out, ".lib cornerRES.lib res_{}", self.res).unwrap();
        writeln!(out, ".temp {}", self.temp).unwrap();
        writeln!(out, ".param vdd={}", self.vdd).unwrap();
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn header_names_the_kit_sections() {
        let header = SLOW.header();
        assert!(header.contains(".lib cornerMOSlv.lib mos_ss"));
        assert!(header.contains(".lib cornerHBT.lib hbt_wcs"));
        assert!(header.contains(".lib cornerRES.lib res_wcs"));
        assert!(header.contains(".temp 125"));
        assert!(header.contains(".param vdd=1.08"));
    }

    #[test]
    fn soa_points_cover_three_device_corners_at_both_temperatures() {
        let points = soa_points();
        assert_eq!(points.len(), 6);
        assert!(points.iter().all(|p| p.vdd == 1.32));
        for mos in ["tt", "ss", "ff"] {
            for temp in [-40.0, 125.0] {
                assert!(points.iter().any(|p| p.mos == mos && p.temp == temp));
            }
        }
    }
}
