// ----------------------------------------------------------------------------
// record.rs    Sizing record types and grid-checked sizes
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::Path;

use serde::Deserialize;
use uom::si::f64::Length;
use uom::si::length::{micrometer, nanometer};

// ============================================================================
// Errors
// ============================================================================

#[derive(Debug)]
pub enum RecordError {
    Read { path: String, message: String },
    Parse { path: String, message: String },
    Size { field: String, value: String, message: String },
}

impl fmt::Display for RecordError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            RecordError::Read { path, message }         => write!(formatter, "cannot read record {path}: {message}"),
            RecordError::Parse { path, message }        => write!(formatter, "record {path} is not valid: {message}"),
            RecordError::Size { field, value, message } => write!(formatter, "{field} = \"{value}\": {message}"),
        }
    }
}

impl std::error::Error for RecordError {}

// ============================================================================
// Sizes
// ============================================================================

pub const GRID_NM: i64 = 5;

/// A length as the record writes it ("0.5u"), kept with its value on the grid.
#[derive(Clone, Debug, PartialEq)]
pub struct Size {
    pub text:        String,
    pub nanometres:  i64,
}

impl Size {
    pub fn parse(field: &str, text: &str) -> Result<Size, RecordError> {
        let error = |message: &str| RecordError::Size {
            field:   field.to_string(),
            value:   text.to_string(),
            message: message.to_string(),
        };
        let trimmed = text.trim();
        let (number, scale) = match trimmed.chars().last() {
            Some('u') => (&trimmed[..trimmed.len() - 1], 1000.0),
            Some('n') => (&trimmed[..trimmed.len() - 1], 1.0),
            _         => return Err(error("needs a unit suffix u or n")),
        };
        let value: f64 = number.parse().map_err(|_| error("is not a number"))?;
        if !value.is_finite() || value <= 0.0 {
            return Err(error("must be positive"));
        }
        let exact = value * scale;
        let nanometres = exact.round() as i64;
        if (exact - nanometres as f64).abs() > 1e-6 || nanometres % GRID_NM != 0 {
            return Err(error("is off the 5 nm grid"));
        }
        Ok(Size { text: trimmed.to_string(), nanometres })
    }

    pub fn length(&self) -> Length {
        Length::new::<nanometer>(self.nanometres as f64)
    }

    pub fn spice(&self) -> String {
        format_nanometres(self.nanometres)
    }
}

/// Writes a whole number of nanometres in the record's form, "0.5u" or "35u".
pub fn format_nanometres(nanometres: i64) -> String {
    let microns = nanometres / 1000;
    let rest    = nanometres % 1000;
    if rest == 0 {
        format!("{microns}u")
    } else {
        let digits = format!("{:03}", rest.abs());
        format!("{}{}.{}u", if nanometres < 0 { "-" } else { "" }, microns.abs(), digits.trim_end_matches('0'))
    }
}

// ============================================================================
// Record
// ============================================================================

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RecordText {
    bgr_core:         BgrCoreText,
    bandgap:          toml::Table,
    error_amplifier:  toml::Table,
    pass_device:      toml::Table,
    divider:          toml::Table,
    compensation:     toml::Table,
    output_capacitor: toml::Table,
    transient_path:   toml::Table,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct BgrCoreText {
    branch_current:   String,
    npn_le:           String,
    npn_we:           String,
    q1_units:         u32,
    q2_units:         u32,
    npn_dummies:      u32,
    resistor_w:       String,
    resistor_l:       String,
    resistor_ps:      String,
    r0_units:         u32,
    r1_units:         u32,
    resistor_dummies: u32,
}

#[derive(Clone, Debug)]
pub struct BgrCore {
    pub branch_current:   String,
    pub npn_le:           Size,
    pub npn_we:           Size,
    pub q1_units:         u32,
    pub q2_units:         u32,
    pub npn_dummies:      u32,
    pub resistor_w:       Size,
    pub resistor_l:       Size,
    pub resistor_ps:      Size,
    pub r0_units:         u32,
    pub r1_units:         u32,
    pub resistor_dummies: u32,
}

/// One MOS device of the record: total width over ng fingers, and length
#[derive(Clone, Debug, PartialEq)]
pub struct MosSize {
    pub device:  String,
    pub w:       Size,
    pub l:       Size,
    pub ng:      u32,
}

/// One stage of the record: counts, lengths, currents in amperes and
/// devices by name
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Section {
    pub counts:   BTreeMap<String, u32>,
    pub lengths:  BTreeMap<String, Size>,
    pub currents: BTreeMap<String, f64>,
    pub devices:  BTreeMap<String, MosSize>,
}

/// A current as the record writes it ("50n" or "2.5u"), in amperes
pub fn parse_current(field: &str, text: &str) -> Result<f64, RecordError> {
    let error = |message: &str| RecordError::Size { field: field.to_string(), value: text.to_string(), message: message.to_string() };
    let trimmed = text.trim();
    let (number, scale) = match trimmed.chars().last() {
        Some('u') => (&trimmed[..trimmed.len() - 1], 1e-6),
        Some('n') => (&trimmed[..trimmed.len() - 1], 1e-9),
        _         => return Err(error("needs a unit suffix u or n")),
    };
    let value: f64 = number.parse().map_err(|_| error("is not a number"))?;
    if !value.is_finite() || value <= 0.0 {
        return Err(error("must be positive"));
    }
    Ok(value * scale)
}

// Kit devices, their least length in nanometres, and the finger grid
const MOS_DEVICES:   [(&str, i64); 2] = [("sg13_hv_pmos", 400), ("sg13_hv_nmos", 450)];
const FINGER_GRID:   i64 = 10;
const FINGER_LEAST:  i64 = 300;

fn section(name: &str, table: &toml::Table) -> Result<Section, RecordError> {
    let mut section = Section::default();
    for (key, value) in table {
        let field = format!("{name}.{key}");
        let fail = |message: &str| RecordError::Size { field: field.clone(), value: value.to_string(), message: message.to_string() };
        match value {
            toml::Value::Integer(count) => {
                let count = u32::try_from(*count).map_err(|_| fail("must be a count of 0 or more"))?;
                section.counts.insert(key.clone(), count);
            }
            // A key that ends in _current holds a current, every other string a length.
            toml::Value::String(text) if key.ends_with("_current") => {
                section.currents.insert(key.clone(), parse_current(&field, text)?);
            }
            toml::Value::String(text) => {
                section.lengths.insert(key.clone(), Size::parse(&field, text)?);
            }
            toml::Value::Table(device) => {
                section.devices.insert(key.clone(), mos(&field, device)?);
            }
            _ => return Err(fail("is no count, length or device")),
        }
    }
    Ok(section)
}

fn mos(field: &str, table: &toml::Table) -> Result<MosSize, RecordError> {
    let fail = |message: String| RecordError::Size { field: field.to_string(), value: toml::Value::Table(table.clone()).to_string(), message };
    if let Some(key) = table.keys().find(|key| !["device", "w", "l", "ng"].contains(&key.as_str())) {
        return Err(fail(format!("has an unknown key {key}")));
    }
    let text = |key: &str| table.get(key).and_then(toml::Value::as_str).ok_or_else(|| fail(format!("needs {key} as a string")));
    let device = text("device")?;
    let least = MOS_DEVICES
        .iter()
        .find(|(name, _)| *name == device)
        .map(|(_, least)| *least)
        .ok_or_else(|| fail(format!("device {device} is none of sg13_hv_pmos, sg13_hv_nmos")))?;
    let w = Size::parse(&format!("{field}.w"), text("w")?)?;
    let l = Size::parse(&format!("{field}.l"), text("l")?)?;
    let ng = table
        .get("ng")
        .and_then(toml::Value::as_integer)
        .and_then(|count| u32::try_from(count).ok())
        .filter(|count| *count >= 1)
        .ok_or_else(|| fail("needs ng as a count of 1 or more".to_string()))?;
    let finger = w.nanometres / ng as i64;
    if finger * ng as i64 != w.nanometres || finger % FINGER_GRID != 0 || finger < FINGER_LEAST {
        return Err(fail(format!("a finger of w/ng must be on the {FINGER_GRID} nm grid and at least {FINGER_LEAST} nm")));
    }
    if l.nanometres < least || l.nanometres % FINGER_GRID != 0 {
        return Err(fail(format!("l must be at least {least} nm and on the {FINGER_GRID} nm grid")));
    }
    Ok(MosSize { device: device.to_string(), w, l, ng })
}

#[derive(Clone, Debug)]
pub struct Record {
    pub bgr_core: BgrCore,
    pub sections: BTreeMap<String, Section>,
}

impl Record {
    pub fn load(path: &Path) -> Result<Record, RecordError> {
        let shown = path.display().to_string();
        let text = fs::read_to_string(path).map_err(|error| RecordError::Read {
            path:    shown.clone(),
            message: error.to_string(),
        })?;
        Record::parse(&shown, &text)
    }

    pub fn parse(path: &str, text: &str) -> Result<Record, RecordError> {
        let raw: RecordText = toml::from_str(text).map_err(|error| RecordError::Parse {
            path:    path.to_string(),
            message: error.to_string(),
        })?;
        let mut sections = BTreeMap::new();
        for (name, table) in [
            ("bandgap", &raw.bandgap),
            ("error_amplifier", &raw.error_amplifier),
            ("pass_device", &raw.pass_device),
            ("divider", &raw.divider),
            ("compensation", &raw.compensation),
            ("output_capacitor", &raw.output_capacitor),
            ("transient_path", &raw.transient_path),
        ] {
            sections.insert(name.to_string(), section(name, table)?);
        }
        let core = raw.bgr_core;
        let record = Record {
            sections,
            bgr_core: BgrCore {
                branch_current:   core.branch_current,
                npn_le:           Size::parse("bgr_core.npn_le", &core.npn_le)?,
                npn_we:           Size::parse("bgr_core.npn_we", &core.npn_we)?,
                q1_units:         core.q1_units,
                q2_units:         core.q2_units,
                npn_dummies:      core.npn_dummies,
                resistor_w:       Size::parse("bgr_core.resistor_w", &core.resistor_w)?,
                resistor_l:       Size::parse("bgr_core.resistor_l", &core.resistor_l)?,
                resistor_ps:      Size::parse("bgr_core.resistor_ps", &core.resistor_ps)?,
                r0_units:         core.r0_units,
                r1_units:         core.r1_units,
                resistor_dummies: core.resistor_dummies,
            },
        };
        record.check()?;
        Ok(record)
    }

    fn check(&self) -> Result<(), RecordError> {
        let core = &self.bgr_core;
        let fail = |field: &str, value: String, message: &str| {
            Err(RecordError::Size { field: field.to_string(), value, message: message.to_string() })
        };
        let rppd_minimum = Length::new::<micrometer>(0.5);
        if core.resistor_w.length() < rppd_minimum {
            return fail("bgr_core.resistor_w", core.resistor_w.text.clone(), "rppd is at least 0.5 um wide");
        }
        if core.resistor_l.length() < rppd_minimum {
            return fail("bgr_core.resistor_l", core.resistor_l.text.clone(), "rppd is at least 0.5 um long");
        }
        Ok(())
    }
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;

    const RECORD: &str = include_str!("../designs/ldo12.toml");

    #[test]
    fn committed_record_reads() {
        let record = Record::parse("designs/ldo12.toml", RECORD).expect("record");
        assert_eq!(record.bgr_core.resistor_l.nanometres, 20_000);
        assert_eq!(record.bgr_core.npn_we.nanometres, 70);
    }

    #[test]
    fn sizes_on_and_off_the_grid() {
        assert_eq!(Size::parse("w", "0.5u").expect("on grid").nanometres, 500);
        assert_eq!(Size::parse("w", "905n").expect("on grid").nanometres, 905);
        assert!(Size::parse("w", "0.502u").is_err());
        assert!(Size::parse("w", "0.5").is_err());
        assert!(Size::parse("w", "-1u").is_err());
        assert!(Size::parse("w", "abcu").is_err());
    }

    #[test]
    fn nanometres_print_as_the_record_writes() {
        assert_eq!(format_nanometres(500), "0.5u");
        assert_eq!(format_nanometres(35_000), "35u");
        assert_eq!(format_nanometres(1_830), "1.83u");
        assert_eq!(format_nanometres(70), "0.07u");
    }

    #[test]
    fn garbled_and_out_of_range_records_fail() {
        assert!(Record::parse("x", "this is not toml = = ").is_err());
        assert!(Record::parse("x", "[bgr_core]\nq1_units = 1\n").is_err());
        let narrow = RECORD.replace("resistor_w       = \"0.5u\"", "resistor_w       = \"0.495u\"");
        assert!(Record::parse("x", &narrow).is_err());
    }

    #[test]
    fn devices_on_and_off_the_grid() {
        let pass = "pass             = { device = \"sg13_hv_pmos\", w = \"285u\", l = \"0.4u\", ng = 57 }";
        assert!(RECORD.contains(pass));
        let record = Record::parse("x", RECORD).expect("record");
        let device = &record.sections["pass_device"].devices["pass"];
        assert_eq!((device.w.nanometres, device.l.nanometres, device.ng), (285_000, 400, 57));
        let message = |line: &str| Record::parse("x", &RECORD.replace(pass, line)).expect_err("must fail").to_string();

        // 285 um over 50 fingers is 5.7 um; refused are 0.35 um long, 0.25 um fingers,
        // no fingers, no ng, another kit, m and a bare number
        assert!(Record::parse("x", &RECORD.replace(pass, "pass = { device = \"sg13_hv_pmos\", w = \"285u\", l = \"0.4u\", ng = 50 }")).is_ok());
        assert!(message("pass = { device = \"sg13_hv_pmos\", w = \"285u\", l = \"0.35u\", ng = 57 }").starts_with("pass_device.pass"));
        assert!(message("pass = { device = \"sg13_hv_pmos\", w = \"143.25u\", l = \"0.4u\", ng = 573 }").starts_with("pass_device.pass"));
        assert!(message("pass = { device = \"sg13_hv_pmos\", w = \"285u\", l = \"0.4u\", ng = 0 }").starts_with("pass_device.pass"));
        assert!(message("pass = { device = \"sg13_hv_pmos\", w = \"285u\", l = \"0.4u\" }").starts_with("pass_device.pass"));
        assert!(message("pass = { device = \"nokit_pmos\", w = \"285u\", l = \"0.4u\", ng = 57 }").starts_with("pass_device.pass"));
        assert!(message("pass = { device = \"sg13_hv_pmos\", w = \"285u\", l = \"0.4u\", ng = 57, m = 2 }").starts_with("pass_device.pass"));
        assert!(message("pass = 1.5").starts_with("pass_device.pass"));
    }

    #[test]
    fn currents_read_in_amperes_and_garbled_ones_fail() {
        let record = Record::parse("x", RECORD).expect("record");
        let rest = record.sections["transient_path"].currents["rest_current"];
        assert!((rest - 50e-9).abs() < 1e-18, "{rest}");
        assert!(!record.sections["transient_path"].lengths.contains_key("rest_current"));
        assert!((parse_current("x", "2.5u").expect("current") - 2.5e-6).abs() < 1e-18);
        let line = "rest_current     = \"50n\"";
        assert!(RECORD.contains(line));
        for garbled in ["rest_current = \"50\"", "rest_current = \"fifty n\"", "rest_current = \"-50n\"", "rest_current = \"0n\""] {
            let message = Record::parse("x", &RECORD.replace(line, garbled)).expect_err("must fail").to_string();
            assert!(message.starts_with("transient_path.rest_current"), "{message}");
        }
    }

    #[test]
    fn missing_stage_fails() {
        let start = RECORD.find("[transient_path]").expect("section");
        assert!(Record::parse("x", &RECORD[..start]).is_err());
    }
}
