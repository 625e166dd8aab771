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

// Temperature grid of bandgap_temp, -40 C to 125 C in 5 C steps
const COLDEST_CELSIUS: i32 = -40;
const HOTTEST_CELSIUS: i32 = 125;
const STEP_CELSIUS:    i32 = 5;
const SPAN_KELVIN:     f64 = 165.0;
const ROOM_CELSIUS:    f64 = 27.0;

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

/// VBE and delta VBE of one temperature block of the ratio study
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Block {
    pub celsius: f64,
    pub vbe:     f64,
    pub dvbe:    f64,
}

/// The blocks of the ratio study, each opened by `temp_c = T` and holding
/// one `vbe_v` and one `dvbe_v`. The study's other figures are passed over
/// but must be numbers.
pub fn study_blocks(path: &str, text: &str) -> Result<Vec<Block>, InputError> {
    let mut blocks: Vec<Block> = Vec::new();
    let mut open: Option<(f64, Option<f64>, Option<f64>)> = None;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let Some((key, value)) = line.split_once(" = ") else { continue };
        match key {
            "temp_c" => {
                let celsius = finite(path, number, line, key, value.trim())?;
                if let Some(block) = open.take() {
                    blocks.push(closed(path, block)?);
                }
                if blocks.iter().any(|block| block.celsius == celsius) {
                    return Err(line_error(path, number, line, format!("a second block at {celsius} C")));
                }
                open = Some((celsius, None, None));
            }
            "vbe_v" | "dvbe_v" => {
                let Some((celsius, vbe, dvbe)) = open.as_mut() else {
                    return Err(line_error(path, number, line, format!("{key} before the first temp_c")));
                };
                let slot = if key == "vbe_v" { vbe } else { dvbe };
                if slot.is_some() {
                    return Err(line_error(path, number, line, format!("{key} is printed a second time in the block at {celsius} C")));
                }
                *slot = Some(finite(path, number, line, key, value.trim())?);
            }
            "branch_ua" | "r1_over_r0" => {
                finite(path, number, line, key, value.trim())?;
            }
            _ => {}
        }
    }
    if let Some(block) = open.take() {
        blocks.push(closed(path, block)?);
    }
    Ok(blocks)
}

fn closed(path: &str, (celsius, vbe, dvbe): (f64, Option<f64>, Option<f64>)) -> Result<Block, InputError> {
    match (vbe, dvbe) {
        (Some(vbe), Some(dvbe)) => Ok(Block { celsius, vbe, dvbe }),
        (None, _)               => Err(file_error(path, format!("the block at {celsius} C holds no line vbe_v = NUMBER"))),
        (_, None)               => Err(file_error(path, format!("the block at {celsius} C holds no line dvbe_v = NUMBER"))),
    }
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

/// Counts of equal rppd units in R0, R1 and R2
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Units {
    pub r0: u32,
    pub r1: u32,
    pub r2: u32,
}

impl Units {
    /// VREF = I R2 with I = VBE / R1 + delta VBE / R0
    pub fn vref(&self, block: &Block) -> f64 {
        let (r0, r1, r2) = (self.r0 as f64, self.r1 as f64, self.r2 as f64);
        r2 / r1 * block.vbe + r2 / r0 * block.dvbe
    }
}

/// The box coefficient against the box over the hand VREF of every block,
/// over the hand VREF at 27 C as the bench takes it. The blocks must hold
/// each temperature of the bench's grid and 27 C.
pub fn temperature(path: &str, ppm_per_k: f64, blocks: &[Block], units: &Units) -> Result<Comparison, InputError> {
    for celsius in (COLDEST_CELSIUS..=HOTTEST_CELSIUS).step_by(STEP_CELSIUS as usize).map(f64::from) {
        if !blocks.iter().any(|block| block.celsius == celsius) {
            return Err(file_error(path, format!("holds no block temp_c = {celsius} of the bench's grid")));
        }
    }
    let room = blocks
        .iter()
        .find(|block| block.celsius == ROOM_CELSIUS)
        .ok_or_else(|| file_error(path, format!("holds no block temp_c = {ROOM_CELSIUS}")))?;
    let room = positive(path, "the hand VREF at 27 C", units.vref(room))?;
    let hand: Vec<(f64, f64)> = blocks.iter().map(|block| (block.celsius, units.vref(block))).collect();
    let mut greatest = hand[0];
    let mut least = hand[0];
    for &(celsius, vref) in &hand {
        if vref > greatest.1 {
            greatest = (celsius, vref);
        }
        if vref < least.1 {
            least = (celsius, vref);
        }
    }
    Ok(Comparison {
        name:   "bandgap_temp.vref_ppm_per_k".to_string(),
        unit:   "ppm/K".to_string(),
        figure: ppm_per_k,
        hand:   (greatest.1 - least.1) / room / SPAN_KELVIN * 1e6,
        how:    format!(
            "VREF = {r2}/{r1} VBE + {r2}/{r0} dVBE over {} blocks, {:.6} V at {} C to {:.6} V at {} C, {:.6} V at 27 C",
            hand.len(),
            greatest.1,
            greatest.0,
            least.1,
            least.0,
            room,
            r0 = units.r0,
            r1 = units.r1,
            r2 = units.r2
        ),
    })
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
    let r2 = record.sections.get("bandgap").and_then(|section| section.counts.get("r2_units")).copied();
    let units = Units {
        r0: count(inputs.record, "bgr_core.r0_units", Some(record.bgr_core.r0_units))?,
        r1: count(inputs.record, "bgr_core.r1_units", Some(record.bgr_core.r1_units))?,
        r2: count(inputs.record, "bandgap.r2_units", r2)?,
    };

    // Box coefficient against the hand VREF of every block
    let temp = signoff_run(&shown(inputs.temp), &read(inputs.temp)?, "bandgap_temp", "tt")?;
    let ppm_per_k = figure(inputs.temp, &temp, "vref_ppm_per_k")?;
    let blocks = study_blocks(&shown(inputs.ratio), &read(inputs.ratio)?)?;
    let temperature = temperature(&shown(inputs.ratio), ppm_per_k, &blocks, &units)?;

    Ok(vec![reference(vref, units.r2, unit_ohm, branch_ua), temperature])
}

fn count(path: &Path, field: &str, units: Option<u32>) -> Result<u32, InputError> {
    units.filter(|units| *units > 0).ok_or_else(|| file_error(&path.display().to_string(), format!("has no {field} of 1 or more")))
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

    // The record's R0, R1 and R2
    const UNITS: Units = Units { r0: 6, r1: 50, r2: 29 };

    /// Blocks on the bench's grid and at 27 C, each at VBE 0.5 V and
    /// delta VBE 0.06 V except those that `set` gives as (celsius, vbe, dvbe)
    fn level(set: &[(f64, f64, f64)]) -> Vec<Block> {
        let mut grid: Vec<f64> = (-40..=125).step_by(5).map(f64::from).collect();
        grid.insert(grid.iter().position(|celsius| *celsius > 27.0).expect("past 27 C"), 27.0);
        grid.into_iter()
            .map(|celsius| match set.iter().find(|(at, _, _)| *at == celsius) {
                Some(&(_, vbe, dvbe)) => Block { celsius, vbe, dvbe },
                None                  => Block { celsius, vbe: 0.5, dvbe: 0.06 },
            })
            .collect()
    }

    /// The blocks as the ratio study prints them
    fn printed(blocks: &[Block]) -> String {
        let mut text = String::from("Circuit: * bgr_core resistor ratio for a level reference\n");
        for block in blocks {
            text.push_str(&format!("branch              =  2.0e-06\ntemp_c = {}\nbranch_ua = 2\nvbe_v = {}\ndvbe_v = {}\n", block.celsius, block.vbe, block.dvbe));
        }
        text + "r1_over_r0 = 8.34401\n"
    }

    fn hand(comparison: Result<Comparison, InputError>) -> Comparison {
        comparison.expect("a hand figure")
    }

    // Level: 29/50 x 0.5 V + 29/6 x 0.06 V = 0.29 + 0.29 = 0.58 V.
    // VBE 0.51 V at -15 C: 0.2958 + 0.29 = 0.5858 V, the greatest.
    // Delta VBE 0.0594 V at 105 C: 0.29 + 0.2871 = 0.5771 V, the least.
    // (0.5858 - 0.5771) / 0.58 V at 27 C / 165 K = 90.909 ppm/K.
    #[test]
    fn temperature_by_hand_from_vbe_and_delta_vbe() {
        let blocks = level(&[(-15.0, 0.51, 0.06), (105.0, 0.5, 0.0594)]);
        assert!((UNITS.vref(&blocks[0]) - 0.58).abs() < 1e-12);
        let comparison = hand(temperature("ratio.out", 90.909, &blocks, &UNITS));
        assert!((comparison.hand - 90.909).abs() < 1e-3, "{}", comparison.hand);
        assert!(comparison.within());
        assert!(comparison.how.contains("0.585800 V at -15 C to 0.577100 V at 105 C"), "{}", comparison.how);
        assert!(comparison.how.contains("29/50 VBE + 29/6 dVBE over 35 blocks"), "{}", comparison.how);
    }

    // 90.909 ppm/K by hand as above
    #[test]
    fn temperature_just_inside_and_just_past_1_percent_on_each_side() {
        let blocks = level(&[(-15.0, 0.51, 0.06), (105.0, 0.5, 0.0594)]);
        let by_hand = 0.0087 / 0.58 / 165.0 * 1e6;
        for (scale, within) in [(1.0099, true), (1.0101, false), (0.9901, true), (0.9899, false)] {
            let comparison = hand(temperature("ratio.out", by_hand * scale, &blocks, &UNITS));
            assert_eq!(comparison.within(), within, "{scale}");
        }
    }

    // The same 0.5858 V and 0.5771 V at the two ends, in both orders:
    // 90.909 ppm/K either way. VBE 0.51 V at 27 C alone, off the grid:
    // (0.5858 - 0.58) / 0.5858 V / 165 K = 60.006 ppm/K.
    #[test]
    fn temperature_takes_the_greatest_and_least_in_either_order() {
        let cold_peak = hand(temperature("ratio.out", 0.0, &level(&[(-40.0, 0.51, 0.06), (125.0, 0.5, 0.0594)]), &UNITS));
        assert!((cold_peak.hand - 90.909).abs() < 1e-3, "{}", cold_peak.hand);
        assert!(cold_peak.how.contains("0.585800 V at -40 C to 0.577100 V at 125 C"), "{}", cold_peak.how);
        let hot_peak = hand(temperature("ratio.out", 0.0, &level(&[(125.0, 0.51, 0.06), (-40.0, 0.5, 0.0594)]), &UNITS));
        assert!((hot_peak.hand - 90.909).abs() < 1e-3, "{}", hot_peak.hand);
        assert!(hot_peak.how.contains("0.585800 V at 125 C to 0.577100 V at -40 C"), "{}", hot_peak.how);
        let room_peak = hand(temperature("ratio.out", 0.0, &level(&[(27.0, 0.51, 0.06)]), &UNITS));
        assert!((room_peak.hand - 60.006).abs() < 1e-3, "{}", room_peak.hand);
        assert!(room_peak.how.contains("0.585800 V at 27 C to 0.580000 V at -40 C"), "{}", room_peak.how);
    }

    #[test]
    fn reads_every_block_and_passes_over_other_lines() {
        let blocks = level(&[(-15.0, 0.51, 0.06)]);
        assert_eq!(study_blocks("ratio.out", &printed(&blocks)).expect("35 blocks"), blocks);
    }

    #[test]
    fn a_block_without_vbe_or_delta_vbe_fails() {
        let text = printed(&level(&[]));
        let without_vbe = text.replacen("temp_c = 60\nbranch_ua = 2\nvbe_v = 0.5\n", "temp_c = 60\nbranch_ua = 2\n", 1);
        let error = study_blocks("ratio.out", &without_vbe).expect_err("no vbe_v at 60 C").to_string();
        assert!(error.contains("block at 60 C holds no line vbe_v"), "{error}");
        let without_dvbe = text.replacen("dvbe_v = 0.06\nr1_over_r0", "r1_over_r0", 1);
        let error = study_blocks("ratio.out", &without_dvbe).expect_err("no dvbe_v at 125 C").to_string();
        assert!(error.contains("block at 125 C holds no line dvbe_v"), "{error}");
        assert!(study_blocks("ratio.out", "vbe_v = 0.5\ntemp_c = 27\nvbe_v = 0.5\ndvbe_v = 0.06\n").is_err());
    }

    #[test]
    fn a_block_or_a_figure_twice_fails() {
        let text = printed(&level(&[]));
        let repeated = text.replacen("r1_over_r0", "temp_c = 25\nvbe_v = 0.5\ndvbe_v = 0.06\nr1_over_r0", 1);
        let error = study_blocks("ratio.out", &repeated).expect_err("25 C twice").to_string();
        assert!(error.contains("a second block at 25 C"), "{error}");
        let twice = text.replacen("vbe_v = 0.5\n", "vbe_v = 0.5\nvbe_v = 0.5\n", 1);
        let error = study_blocks("ratio.out", &twice).expect_err("vbe_v twice").to_string();
        assert!(error.contains("vbe_v is printed a second time in the block at -40 C"), "{error}");
    }

    #[test]
    fn a_garbled_number_in_the_study_fails() {
        let text = printed(&level(&[]));
        for (from, to) in [
            ("vbe_v = 0.5\n", "vbe_v = lots\n"),
            ("dvbe_v = 0.06\n", "dvbe_v = nan\n"),
            ("temp_c = 60\n", "temp_c = warm\n"),
            ("branch_ua = 2\n", "branch_ua = 2.0.1\n"),
            ("r1_over_r0 = 8.34401", "r1_over_r0 = inf"),
        ] {
            let garbled = text.replacen(from, to, 1);
            assert_ne!(garbled, text, "{from}");
            let error = study_blocks("ratio.out", &garbled).expect_err(to).to_string();
            assert!(error.contains("is not a finite number"), "{error}");
        }
    }

    #[test]
    fn a_study_without_a_block_of_the_grid_or_27_c_fails() {
        for missing in [-40.0, 60.0, 125.0, 27.0] {
            let blocks: Vec<Block> = level(&[]).into_iter().filter(|block| block.celsius != missing).collect();
            let error = temperature("ratio.out", 0.0, &blocks, &UNITS).expect_err("a block short").to_string();
            assert!(error.contains(&format!("holds no block temp_c = {missing}")), "{error}");
        }
        let three = study_blocks("ratio.out", "temp_c = -40\nvbe_v = 0.68\ndvbe_v = 0.042\ntemp_c = 27\nvbe_v = 0.58\ndvbe_v = 0.055\ntemp_c = 125\nvbe_v = 0.41\ndvbe_v = 0.075\n");
        assert!(temperature("ratio.out", 0.0, &three.expect("three blocks"), &UNITS).is_err());
        let dark = level(&[(27.0, 0.0, 0.0)]);
        assert!(temperature("ratio.out", 0.0, &dark, &UNITS).is_err());
    }
}
