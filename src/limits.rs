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
    let shown = path.display().to_string();
    let text = fs::read_to_string(path).map_err(|error| LimitsError::Read {
        path:    shown.clone(),
        message: error.to_string(),
    })?;
    parse_corners(&shown, &text)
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
        });
    }
    Ok(corners)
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
