// ----------------------------------------------------------------------------
// second_figures.rs    Bandgap figures against hand figures from other runs
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::Path;

use crate::record::Record;
use crate::sizing::write::significant;

// Largest share of the hand figure by which a bench figure may differ
pub const TOLERANCE: f64 = 0.01;

// Temperature span of the box method, -40 C to 125 C
const SPAN_KELVIN: f64 = 165.0;
const ROOM_CELSIUS: f64 = 27.0;

const CLOSING: &str = "Not a sign-off.";
const STOPPED: &str = "SIGNOFF ERROR: ";

// ============================================================================
// Errors
// ============================================================================

/// An input that cannot be read, lacks a figure, or holds a garbled one
#[derive(Debug)]
pub struct InputError {
    pub path:    String,
    pub line:    Option<(usize, String)>,
    pub message: String,
}

impl fmt::Display for InputError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match &self.line {
            Some((number, text)) => write!(formatter, "{}, line {number}: {} in \"{text}\"", self.path, self.message),
            None                 => write!(formatter, "{}: {}", self.path, self.message),
        }
    }
}

impl std::error::Error for InputError {}

fn file_error(path: &str, message: String) -> InputError {
    InputError { path: path.to_string(), line: None, message }
}

fn line_error(path: &str, number: usize, text: &str, message: String) -> InputError {
    InputError { path: path.to_string(), line: Some((number, text.to_string())), message }
}

fn read(path: &Path) -> Result<String, InputError> {
    fs::read_to_string(path).map_err(|error| file_error(&path.display().to_string(), format!("cannot read: {error}")))
}

fn finite(path: &str, number: usize, text: &str, name: &str, field: &str) -> Result<f64, InputError> {
    match field.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _                              => Err(line_error(path, number, text, format!("{name} {field:?} is not a finite number"))),
    }
}

// ============================================================================
// Inputs
// ============================================================================

/// The figures of the one run of BENCH at CORNER in what signoff sim
/// printed: `BENCH CORNER [NAME=VALUE ...]: FIGURE=VALUE, ...`, closed by
/// signoff's closing line. Mismatch summaries are passed over.
pub fn signoff_run(path: &str, text: &str, bench: &str, corner: &str) -> Result<BTreeMap<String, f64>, InputError> {
    let mut found: Option<BTreeMap<String, f64>> = None;
    let mut closed = false;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        if let Some(message) = line.strip_prefix(STOPPED) {
            return Err(line_error(path, number, line, format!("signoff stopped: {message}")));
        }
        if line.starts_with(CLOSING) {
            closed = true;
            continue;
        }
        let Some((head, body)) = line.split_once(": ") else { continue };
        let words: Vec<&str> = head.split(' ').collect();
        if words.len() < 2 || words[0] != bench || words[1] != corner || words.last() == Some(&"mismatch") {
            continue;
        }
        if found.is_some() {
            return Err(line_error(path, number, line, format!("a second run of {bench} at {corner}")));
        }
        let mut figures = BTreeMap::new();
        for item in body.split(", ") {
            let Some((name, value)) = item.split_once('=').filter(|(name, _)| is_name(name)) else {
                return Err(line_error(path, number, line, format!("the run of {bench} at {corner} gave no figures: {body}")));
            };
            figures.insert(name.to_string(), finite(path, number, line, name, value)?);
        }
        found = Some(figures);
    }
    if !closed {
        return Err(file_error(path, format!("ends without signoff's closing line \"{CLOSING} ...\"")));
    }
    found.ok_or_else(|| file_error(path, format!("holds no run of {bench} at {corner}")))
}

fn is_name(text: &str) -> bool {
    text.chars().next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && text.chars().all(|character| character.is_ascii_alphanumeric() || character == '_')
}

/// The one figure NAME that a study printed as `NAME = VALUE`, within the
/// block that a line `KEY = VALUE` opens when `within` names one
pub fn study_figure(path: &str, text: &str, name: &str, within: Option<(&str, f64)>) -> Result<f64, InputError> {
    let mut inside = within.is_none();
    let mut found: Option<f64> = None;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let Some((key, value)) = line.split_once(" = ") else { continue };
        if let Some((block, wanted)) = within {
            if key == block {
                inside = finite(path, number, line, key, value.trim())? == wanted;
                continue;
            }
        }
        if key != name || !inside {
            continue;
        }
        if found.is_some() {
            return Err(line_error(path, number, line, format!("{name} is printed a second time")));
        }
        found = Some(finite(path, number, line, name, value.trim())?);
    }
    let place = within.map_or(String::new(), |(block, wanted)| format!(" after {block} = {wanted}"));
    found.ok_or_else(|| file_error(path, format!("holds no line {name} = NUMBER{place}")))
}

// ============================================================================
// Comparisons
// ============================================================================

/// A bench figure beside the hand figure made from other runs
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub name:   String,
    pub unit:   String,
    pub figure: f64,
    pub hand:   f64,
    pub how:    String,
}

impl Comparison {
    pub fn within(&self) -> bool {
        (self.figure - self.hand).abs() <= TOLERANCE * self.hand.abs()
    }
}

fn positive(path: &str, name: &str, value: f64) -> Result<f64, InputError> {
    if value > 0.0 {
        Ok(value)
    } else {
        Err(file_error(path, format!("{name} {value} is not above 0, so it makes no hand figure")))
    }
}

/// VREF at tt against R2 of `units` rppd units times the branch current
pub fn reference(vref: f64, units: u32, unit_ohm: f64, branch_ua: f64) -> Comparison {
    let hand = units as f64 * unit_ohm * branch_ua * 1e-6;
    Comparison {
        name:   "bandgap_dc.vref at tt".to_string(),
        unit:   "V".to_string(),
        figure: vref,
        hand,
        how:    format!("R2 = {units} x {} Ohm times {} uA", significant(unit_ohm), significant(branch_ua)),
    }
}

/// The box coefficient against the box over VREF at the two ends and at
/// 27 C, over VREF at 27 C as the bench takes it
pub fn temperature(ppm_per_k: f64, cold: f64, room: f64, hot: f64) -> Comparison {
    let greatest = cold.max(room).max(hot);
    let least = cold.min(room).min(hot);
    Comparison {
        name:   "bandgap_temp.vref_ppm_per_k".to_string(),
        unit:   "ppm/K".to_string(),
        figure: ppm_per_k,
        hand:   (greatest - least) / room / SPAN_KELVIN * 1e6,
        how:    format!("VREF {} V, {} V and {} V at -40 C, 27 C and 125 C", significant(cold), significant(room), significant(hot)),
    }
}

/// The files that the two comparisons read
pub struct Inputs<'a> {
    pub dc:     &'a Path,
    pub temp:   &'a Path,
    pub ratio:  &'a Path,
    pub rppd:   &'a Path,
    pub record: &'a Path,
}

fn figure(path: &Path, figures: &BTreeMap<String, f64>, name: &str) -> Result<f64, InputError> {
    figures.get(name).copied().ok_or_else(|| file_error(&path.display().to_string(), format!("the run printed no {name}")))
}

/// Both comparisons from the files
pub fn compare(inputs: &Inputs) -> Result<Vec<Comparison>, InputError> {
    let shown = |path: &Path| path.display().to_string();

    // Reference against R2 times the branch current
    let dc = signoff_run(&shown(inputs.dc), &read(inputs.dc)?, "bandgap_dc", "tt")?;
    let vref = figure(inputs.dc, &dc, "vref")?;
    let branch_ua = study_figure(&shown(inputs.ratio), &read(inputs.ratio)?, "branch_ua", Some(("temp_c", ROOM_CELSIUS)))?;
    let branch_ua = positive(&shown(inputs.ratio), "branch_ua", branch_ua)?;
    let unit_ohm = study_figure(&shown(inputs.rppd), &read(inputs.rppd)?, "rppd_typ_ohm", None)?;
    let unit_ohm = positive(&shown(inputs.rppd), "rppd_typ_ohm", unit_ohm)?;
    let record = Record::load(inputs.record).map_err(|error| file_error(&shown(inputs.record), error.to_string()))?;
    let units = record
        .sections
        .get("bandgap")
        .and_then(|section| section.counts.get("r2_units"))
        .copied()
        .filter(|units| *units > 0)
        .ok_or_else(|| file_error(&shown(inputs.record), "has no bandgap.r2_units of 1 or more".to_string()))?;

    // Box coefficient against the ends and 27 C
    let temp = signoff_run(&shown(inputs.temp), &read(inputs.temp)?, "bandgap_temp", "tt")?;
    let room = positive(&shown(inputs.temp), "vref_room", figure(inputs.temp, &temp, "vref_room")?)?;
    let ppm_per_k = figure(inputs.temp, &temp, "vref_ppm_per_k")?;
    let cold = figure(inputs.temp, &temp, "vref_cold")?;
    let hot = figure(inputs.temp, &temp, "vref_hot")?;

    Ok(vec![reference(vref, units, unit_ohm, branch_ua), temperature(ppm_per_k, cold, room, hot)])
}

/// The comparisons as a printed table
pub fn table(comparisons: &[Comparison]) -> String {
    let mut out = String::from("Bandgap figures against hand figures from other runs, each within 1 %\n\n");
    for comparison in comparisons {
        let verdict = if comparison.within() { "within 1 %" } else { "MISS" };
        out.push_str(&format!(
            "{}: {} {} against {} {} by hand ({}), ratio {}: {verdict}\n",
            comparison.name,
            significant(comparison.figure),
            comparison.unit,
            significant(comparison.hand),
            comparison.unit,
            comparison.how,
            significant(comparison.figure / comparison.hand)
        ));
    }
    out
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;

    const DC: &str = "bandgap_dc tt vdd=2.5: vref=0.6, iq_ua=10, ibias_amplifier_ua=2, ibias_paths_ua=0.50002\n\
                      row bandgap_vref, met on the schematic: 0.599999 V (at least 0.591, at most 0.609) at tt vdd=2.5\n\
                      Not a sign-off. Schematic of bandgap; runs in build/second-figures/dc/spec\n";

    const RATIO: &str = "temp_c = -40\nbranch_ua = 2.032\ntemp_c = 27\nbranch_ua = 2.01412\ntemp_c = 125\nbranch_ua = 1.97639\nr1_over_r0 = 8.34401\n";

    #[test]
    fn reads_the_run_line_and_passes_over_mismatch() {
        let text = format!("bandgap_dc tt mismatch: vref=0.59..0.61(sigma 0.003)\n{DC}");
        let figures = signoff_run("dc.out", &text, "bandgap_dc", "tt").expect("one run");
        assert_eq!(figures["vref"], 0.6);
        assert_eq!(figures["ibias_paths_ua"], 0.50002);
    }

    #[test]
    fn a_failed_run_a_second_run_and_a_stop_fail() {
        let failed = "bandgap_dc tt vdd=2.5: ngspice: Error: .nodeset syntax error.\nNot a sign-off.\n";
        assert!(signoff_run("dc.out", failed, "bandgap_dc", "tt").is_err());
        let twice = DC.replacen("bandgap_dc tt vdd=2.5", "bandgap_dc tt vdd=2.2: vref=0.6\nbandgap_dc tt vdd=2.5", 1);
        assert!(signoff_run("dc.out", &twice, "bandgap_dc", "tt").is_err());
        assert!(signoff_run("dc.out", "SIGNOFF ERROR: there is no bench bandgap_dc\n", "bandgap_dc", "tt").is_err());
    }

    #[test]
    fn a_cut_output_and_a_garbled_figure_fail() {
        let cut = DC.lines().next().expect("a line");
        assert!(signoff_run("dc.out", cut, "bandgap_dc", "tt").is_err());
        let garbled = DC.replace("vref=0.6,", "vref=nan,");
        assert!(signoff_run("dc.out", &garbled, "bandgap_dc", "tt").is_err());
        assert!(signoff_run("dc.out", DC, "bandgap_dc", "ss").is_err());
    }

    #[test]
    fn reads_the_study_figure_of_its_block() {
        assert_eq!(study_figure("ratio.out", RATIO, "branch_ua", Some(("temp_c", 27.0))).expect("27 C"), 2.01412);
        assert_eq!(study_figure("ratio.out", RATIO, "r1_over_r0", None).expect("ratio"), 8.34401);
        assert!(study_figure("ratio.out", RATIO, "branch_ua", Some(("temp_c", 85.0))).is_err());
        assert!(study_figure("ratio.out", RATIO, "branch_ua", None).is_err());
        assert!(study_figure("ratio.out", &RATIO.replace("2.01412", "lots"), "branch_ua", Some(("temp_c", 27.0))).is_err());
    }

    // 29 x 10296.3 Ohm x 2.01412 uA = 0.601402 V by hand
    #[test]
    fn reference_just_inside_and_just_past_1_percent_on_each_side() {
        let hand = 29.0 * 10296.3 * 2.01412e-6;
        for (scale, within) in [(1.0099, true), (1.0101, false), (0.9901, true), (0.9899, false)] {
            let comparison = reference(hand * scale, 29, 10296.3, 2.01412);
            assert!((comparison.hand - 0.601402).abs() < 1e-6, "{}", comparison.hand);
            assert_eq!(comparison.within(), within, "{scale}");
        }
    }

    // Greatest at either end or at 27 C: 0.60442 - 0.60002 over 0.60304 V,
    // / 165 K = 44.2198 ppm/K, whichever end is the higher.
    #[test]
    fn temperature_takes_the_box_of_the_three_points_in_either_order() {
        for (cold, hot) in [(0.60442, 0.60002), (0.60002, 0.60442)] {
            let comparison = temperature(44.2198, cold, 0.60304, hot);
            assert!((comparison.hand - 44.2198).abs() < 1e-3, "{}", comparison.hand);
            assert!(comparison.within());
            assert!(!temperature(44.2198 * 1.0101, cold, 0.60304, hot).within());
        }
        let peak = temperature(0.0, 0.6, 0.601, 0.6);
        assert!((peak.hand - 0.001 / 0.601 / 165.0 * 1e6).abs() < 1e-9, "{}", peak.hand);
    }
}
