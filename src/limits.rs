// ----------------------------------------------------------------------------
// limits.rs    Corners of the locked specification
// ----------------------------------------------------------------------------

use std::fmt;
use std::fs;
use std::path::Path;

use serde::Deserialize;

// ============================================================================
// Errors
// ============================================================================

#[derive(Debug)]
pub enum LimitsError {
    Read   { path: String, message: String },
    Parse  { path: String, message: String },
    Corner { path: String, corner: String, message: String },
}

impl fmt::Display for LimitsError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            LimitsError::Read { path, message }  => write!(formatter, "cannot read limits {path}: {message}"),
            LimitsError::Parse { path, message } => write!(formatter, "limits {path} are not valid: {message}"),
            LimitsError::Corner { path, corner, message } => {
                write!(formatter, "limits {path}, corner {corner}: {message}")
            }
        }
    }
}

impl std::error::Error for LimitsError {}

// ============================================================================
// Corners
// ============================================================================

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
const SPREADS:   [&str; 3] = ["typ", "bcs", "wcs"];

#[derive(Debug, Deserialize)]
struct LimitsText {
    #[serde(default)]
    corner: Vec<CornerText>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerText {
    name:    String,
    process: String,
    vdd:     f64,
    temp:    f64,
    res:     Option<String>,
    cap:     Option<String>,
    hbt:     Option<String>,
    lib:     Option<String>,
    #[serde(rename = "params")]
    _params: Option<toml::Table>,
}

/// One corner as signoff simulates it
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name:    String,
    pub process: String,
    pub vdd:     f64,
    pub celsius: f64,
    pub hbt:     String,
    pub res:     String,
    pub cap:     String,
}

impl Corner {
    /// Section of cornerMOSlv.lib and cornerMOShv.lib
    pub fn mos_section(&self) -> String {
        format!("mos_{}", self.process)
    }

    /// Section of cornerHBT.lib
    pub fn hbt_section(&self) -> String {
        format!("hbt_{}", self.hbt)
    }
}

/// Reads the corners of a limits file, in the file's order.
pub fn corners(path: &Path) -> Result<Vec<Corner>, LimitsError> {
    let (shown, text) = read(path)?;
    parse_corners(&shown, &text)
}

/// The path as shown in messages, and the file's text
fn read(path: &Path) -> Result<(String, String), LimitsError> {
    let shown = path.display().to_string();
    let text = fs::read_to_string(path).map_err(|error| LimitsError::Read {
        path:    shown.clone(),
        message: error.to_string(),
    })?;
    Ok((shown, text))
}

pub fn parse_corners(path: &str, text: &str) -> Result<Vec<Corner>, LimitsError> {
    let raw: LimitsText = toml::from_str(text).map_err(|error| LimitsError::Parse {
        path:    path.to_string(),
        message: error.to_string(),
    })?;
    if raw.corner.is_empty() {
        return Err(LimitsError::Parse { path: path.to_string(), message: "no [[corner]] entries".to_string() });
    }
    let mut corners: Vec<Corner> = Vec::new();
    for entry in raw.corner {
        let fail = |message: String| LimitsError::Corner {
            path:    path.to_string(),
            corner:  entry.name.clone(),
            message,
        };
        if corners.iter().any(|corner| corner.name == entry.name) {
            return Err(fail("is given twice".to_string()));
        }
        if !PROCESSES.contains(&entry.process.as_str()) {
            return Err(fail(format!("process {} is none of {}", entry.process, PROCESSES.join(", "))));
        }
        if !entry.temp.is_finite() || !entry.vdd.is_finite() {
            return Err(fail("temp and vdd must be finite numbers".to_string()));
        }
        if entry.lib.is_some() {
            return Err(fail("a lib of its own is not an ihp-sg13g2 corner".to_string()));
        }
        for (key, value) in [("res", &entry.res), ("cap", &entry.cap), ("hbt", &entry.hbt)] {
            if let Some(value) = value {
                if !SPREADS.contains(&value.as_str()) {
                    return Err(fail(format!("{key} {value} is none of {}", SPREADS.join(", "))));
                }
            }
        }
        corners.push(Corner {
            name:    entry.name.clone(),
            process: entry.process.clone(),
            vdd:     entry.vdd,
            celsius: entry.temp,
            hbt:     entry.hbt.clone().unwrap_or_else(|| "typ".to_string()),
            res:     entry.res.clone().unwrap_or_else(|| "typ".to_string()),
            cap:     entry.cap.clone().unwrap_or_else(|| "typ".to_string()),
        });
    }
    Ok(corners)
}

// ============================================================================
// Rows
// ============================================================================

#[derive(Debug, Deserialize)]
struct RowsText {
    #[serde(default)]
    spec: Vec<RowText>,
}

#[derive(Debug, Deserialize)]
struct RowText {
    name:    String,
    min:     Option<f64>,
    max:     Option<f64>,
    #[serde(default)]
    stretch: bool,
    samples: Option<u32>,
    at:      Option<AtText>,
}

#[derive(Debug, Deserialize)]
struct AtText {
    vdd:   Option<Vec<f64>>,
    iload: Option<Vec<f64>>,
}

/// One row of the specification, with the supplies and loads it names
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub name:     String,
    pub min:      Option<f64>,
    pub max:      Option<f64>,
    pub stretch:  bool,
    pub samples:  Option<u32>,
    pub supplies: Vec<f64>,
    pub loads:    Vec<f64>,
}

/// Reads the [[spec]] rows of a limits file, in the file's order.
pub fn rows(path: &Path) -> Result<Vec<Row>, LimitsError> {
    let (shown, text) = read(path)?;
    parse_rows(&shown, &text)
}

pub fn parse_rows(path: &str, text: &str) -> Result<Vec<Row>, LimitsError> {
    let raw: RowsText = toml::from_str(text).map_err(|error| LimitsError::Parse {
        path:    path.to_string(),
        message: error.to_string(),
    })?;
    let mut rows: Vec<Row> = Vec::new();
    for entry in raw.spec {
        let bounds = [entry.min, entry.max];
        if bounds.iter().all(Option::is_none) || bounds.iter().flatten().any(|value| !value.is_finite()) {
            return Err(LimitsError::Parse { path: path.to_string(), message: format!("row {} needs a finite min or max", entry.name) });
        }
        if rows.iter().any(|row| row.name == entry.name) {
            return Err(LimitsError::Parse { path: path.to_string(), message: format!("row {} is given twice", entry.name) });
        }
        let at = entry.at.unwrap_or(AtText { vdd: None, iload: None });
        rows.push(Row {
            name:     entry.name,
            min:      entry.min,
            max:      entry.max,
            stretch:  entry.stretch,
            samples:  entry.samples,
            supplies: at.vdd.unwrap_or_default(),
            loads:    at.iload.unwrap_or_default(),
        });
    }
    Ok(rows)
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = include_str!("../signoff/ldo12.limits.toml");

    #[test]
    fn locked_corners_read() {
        let corners = parse_corners("ldo12.limits.toml", LIMITS).expect("corners");
        let names: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["tt", "ss", "ff"]);
        assert_eq!(corners[0].mos_section(), "mos_tt");
        assert_eq!(corners[0].hbt_section(), "hbt_typ");
        assert_eq!(corners[1].hbt_section(), "hbt_wcs");
        assert_eq!(corners[1].celsius, 125.0);
        assert_eq!(corners[2].hbt_section(), "hbt_bcs");
        assert_eq!(corners[2].celsius, -40.0);
    }

    #[test]
    fn locked_rows_read() {
        let rows = parse_rows("ldo12.limits.toml", LIMITS).expect("rows");
        let vout = rows.iter().find(|row| row.name == "vout").expect("vout row");
        assert_eq!((vout.min, vout.max), (Some(1.164), Some(1.236)));
        assert_eq!(vout.loads, [0.0, 1e-4, 1e-2]);
        assert_eq!(vout.supplies, [2.2, 2.7]);
        assert!(rows.iter().find(|row| row.name == "psrr_1mhz").expect("psrr row").stretch);
    }

    #[test]
    fn bad_rows_fail() {
        assert!(parse_rows("x", "[[spec]]\nname = \"a\"\n").is_err());
        assert!(parse_rows("x", "[[spec]]\nname = \"a\"\nmax = nan\n").is_err());
        assert!(parse_rows("x", "[[spec]]\nname = \"a\"\nmax = 1\n[[spec]]\nname = \"a\"\nmin = 0\n").is_err());
        assert!(parse_rows("x", "[[spec]]\nname = \"a\"\nmax = \"one\"\n").is_err());
    }

    #[test]
    fn bad_corners_fail() {
        assert!(parse_corners("x", "kind = = 1").is_err());
        assert!(parse_corners("x", "kind = \"analog\"\n").is_err());
        let unknown_process = LIMITS.replace("process = \"ss\"", "process = \"xx\"");
        assert!(parse_corners("x", &unknown_process).is_err());
        let unknown_spread = LIMITS.replace("hbt     = \"wcs\"", "hbt     = \"nokit\"");
        assert!(parse_corners("x", &unknown_spread).is_err());
        let twice = LIMITS.replace("name    = \"ff\"", "name    = \"tt\"");
        assert!(parse_corners("x", &twice).is_err());
        let unknown_key = LIMITS.replace("temp    = 27", "temp    = 27\nkit = \"nokit\"");
        assert!(parse_corners("x", &unknown_key).is_err());
    }
}
