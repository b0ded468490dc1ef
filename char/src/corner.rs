// Corners and the kit's models

use std::path::{Path, PathBuf};

use elstak_layout::Error;

/// The kit whose models every deck loads; the library is drawn for it alone.
pub const KIT: &str = "ihp-sg13g2";

/// One corner of the specification: devices, supply and temperature.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
    pub hbt: String,
}

fn text(table: &toml::value::Table, key: &str, default: Option<&str>, place: &str) -> Result<String, Error> {
    match table.get(key) {
        Some(toml::Value::String(value)) => Ok(value.clone()),
        Some(_) => Err(Error::new(format!("{place}: {key} is not a string"))),
        None => default.map(str::to_string).ok_or_else(|| Error::new(format!("{place}: {key} is missing"))),
    }
}

fn number(table: &toml::value::Table, key: &str, place: &str) -> Result<f64, Error> {
    match table.get(key) {
        Some(toml::Value::Float(value)) => Ok(*value),
        Some(toml::Value::Integer(value)) => Ok(*value as f64),
        Some(_) => Err(Error::new(format!("{place}: {key} is not a number"))),
        None => Err(Error::new(format!("{place}: {key} is missing"))),
    }
}

/// Reads the [[corner]] tables of a sign-off limits file, in their order.
pub fn parse_corners(source: &str, place: &str) -> Result<Vec<Corner>, Error> {
    let value: toml::Value = source.parse().map_err(|error| Error::new(format!("{place}: {error}")))?;
    let tables = match value.get("corner") {
        Some(toml::Value::Array(tables)) => tables,
        _ => return Err(Error::new(format!("{place}: no [[corner]] tables"))),
    };
    let mut corners = Vec::new();
    for (at, table) in tables.iter().enumerate() {
        let table = table.as_table().ok_or_else(|| Error::new(format!("{place}: corner {} is not a table", at + 1)))?;
        let name = text(table, "name", None, place)?;
        let here = format!("{place}: corner {name}");
        let corner = Corner {
            process: text(table, "process", None, &here)?,
            vdd: number(table, "vdd", &here)?,
            temp: number(table, "temp", &here)?,
            res: text(table, "res", Some("typ"), &here)?,
            cap: text(table, "cap", Some("typ"), &here)?,
            hbt: text(table, "hbt", Some("typ"), &here)?,
            name,
        };
        if !["tt", "ss", "ff"].contains(&corner.process.as_str()) {
            return Err(Error::new(format!("{here}: process '{}' is not tt, ss or ff", corner.process)));
        }
        if !(corner.vdd > 0.0 && corner.vdd.is_finite()) {
            return Err(Error::new(format!("{here}: vdd {} is not a positive voltage", corner.vdd)));
        }
        corners.push(corner);
    }
    Ok(corners)
}

pub fn read_corners(path: &Path) -> Result<Vec<Corner>, Error> {
    let source = std::fs::read_to_string(path).map_err(|error| Error::new(format!("{}: {error}", path.display())))?;
    parse_corners(&source, &path.display().to_string())
}

/// "3p30V" for 3.3 V, "m40C" for -40 C: the kit's spelling in Liberty file names.
fn spelled(value: f64, digits: usize, unit: &str) -> String {
    let text = format!("{:.*}{unit}", digits, value.abs()).replace('.', "p");
    if value < 0.0 {
        format!("m{text}")
    } else {
        text
    }
}

impl Corner {
    /// The Liberty library's name, as the kit names its own by corner.
    pub fn library_name(&self) -> String {
        let role = match self.process.as_str() {
            "tt" => "typ",
            "ss" => "slow",
            _ => "fast",
        };
        format!("elstak_{role}_{}_{}", spelled(self.vdd, 2, "V"), spelled(self.temp, 0, "C"))
    }

    /// The model sections that `signoff` loads at this corner.
    pub fn model_lines(&self, kit: &Kit) -> Vec<String> {
        let models = kit.models.display();
        let mos = format!("mos_{}", self.process);
        vec![
            format!(".lib {models}/cornerMOSlv.lib {mos}"),
            format!(".lib {models}/cornerMOShv.lib {mos}"),
            format!(".lib {models}/cornerRES.lib res_{}", self.res),
            format!(".lib {models}/cornerCAP.lib cap_{}", self.cap),
            format!(".lib {models}/cornerHBT.lib hbt_{}", self.hbt),
            format!(".lib {models}/cornerDIO.lib dio_{}", self.process),
        ]
    }

    /// The model sections and the temperature, as a deck's header, with no newline at the end.
    pub fn header(&self, kit: &Kit) -> String {
        self.model_lines(kit).join("\n") + &format!("\n.temp {}", self.temp)
    }
}

/// Where the kit's ngspice models and compiled device models are.
#[derive(Clone, Debug)]
pub struct Kit {
    pub models: PathBuf,
    pub osdi: Vec<PathBuf>,
}

impl Kit {
    /// The kit under PDK_ROOT; missing models are an error, never an empty deck.
    pub fn find(pdk_root: Option<&str>) -> Result<Kit, Error> {
        let root = pdk_root.filter(|root| !root.is_empty()).ok_or_else(|| Error::new("PDK_ROOT is not set"))?;
        let ngspice = Path::new(root).join(KIT).join("libs.tech/ngspice");
        let models = ngspice.join("models");
        if !models.join("cornerMOShv.lib").is_file() {
            return Err(Error::new(format!("{}: the kit's cornerMOShv.lib is not there", models.display())));
        }
        let folder = ngspice.join("osdi");
        let mut osdi: Vec<PathBuf> = std::fs::read_dir(&folder)
            .map_err(|error| Error::new(format!("{}: {error}", folder.display())))?
            .filter_map(|entry| entry.ok().map(|entry| entry.path()))
            .filter(|path| path.extension().is_some_and(|ext| ext == "osdi"))
            .collect();
        osdi.sort();
        if osdi.is_empty() {
            return Err(Error::new(format!("{}: no compiled device models", folder.display())));
        }
        Ok(Kit { models, osdi })
    }

    /// The .spiceinit of every run folder: the device models and one thread.
    pub fn spiceinit(&self) -> String {
        let mut lines: Vec<String> = self.osdi.iter().map(|path| format!("osdi '{}'", path.display())).collect();
        lines.push("set num_threads=1".to_string());
        lines.join("\n") + "\n"
    }
}

/// The typical corner of the specification, for tests that need one.
#[cfg(test)]
pub(crate) fn typical() -> Corner {
    Corner { name: "tt".into(), process: "tt".into(), vdd: 3.3, temp: 25.0, res: "typ".into(), cap: "typ".into(), hbt: "typ".into() }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = "kind = \"cells\"\n[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 25\n\
        [[corner]]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 3.3\ntemp = 125\nres = \"wcs\"\ncap = \"wcs\"\nhbt = \"wcs\"\n";

    #[test]
    fn reads_both_corners_in_order() {
        let corners = parse_corners(LIMITS, "limits").unwrap();
        assert_eq!(corners.len(), 2);
        assert_eq!((corners[0].name.as_str(), corners[0].res.as_str()), ("tt", "typ"));
        assert_eq!((corners[1].name.as_str(), corners[1].hbt.as_str(), corners[1].temp), ("ss", "wcs", 125.0));
    }

    #[test]
    fn names_libraries_as_the_kit_does() {
        let corners = parse_corners(LIMITS, "limits").unwrap();
        assert_eq!(corners[0].library_name(), "elstak_typ_3p30V_25C");
        assert_eq!(corners[1].library_name(), "elstak_slow_3p30V_125C");
        let cold = Corner { process: "ff".into(), vdd: 3.6, temp: -40.0, ..corners[0].clone() };
        assert_eq!(cold.library_name(), "elstak_fast_3p60V_m40C");
    }

    #[test]
    fn a_header_loads_the_corner_at_its_temperature() {
        let corners = parse_corners(LIMITS, "limits").unwrap();
        let kit = Kit { models: "/kit/models".into(), osdi: vec![] };
        let header = corners[1].header(&kit);
        assert!(header.starts_with(".lib /kit/models/cornerMOSlv.lib mos_ss\n.lib /kit/models/cornerMOShv.lib mos_ss\n"));
        assert!(header.contains(".lib /kit/models/cornerRES.lib res_wcs\n"));
        assert!(header.ends_with("dio_ss\n.temp 125"));
    }

    #[test]
    fn refuses_a_garbled_or_incomplete_corner() {
        assert!(parse_corners("kind = \"cells\"\n", "limits").unwrap_err().to_string().contains("no [[corner]]"));
        assert!(parse_corners("[[corner]]\nname = \"tt\"\nvdd = 3.3\ntemp = 25\n", "limits").unwrap_err().to_string().contains("process is missing"));
        assert!(parse_corners("[[corner]]\nname = \"tt\"\nprocess = \"xx\"\nvdd = 3.3\ntemp = 25\n", "limits").is_err());
        assert!(parse_corners("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 25\n", "limits").is_err());
        assert!(parse_corners("[[corner\n", "limits").is_err());
    }

    #[test]
    fn a_missing_kit_is_an_error() {
        assert!(Kit::find(None).is_err());
        assert!(Kit::find(Some("/nonexistent/nokit")).unwrap_err().to_string().contains("cornerMOShv.lib"));
    }
}
