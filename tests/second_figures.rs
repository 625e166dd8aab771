// ----------------------------------------------------------------------------
// second_figures.rs    kaldo second-figures on stand-in numbers
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

fn path(relative: &str) -> PathBuf {
    Path::new(ROOT).join(relative)
}

fn scratch(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("second_figures").join(test);
    fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

/// The committed record with R2 of `units` rppd units
fn record(folder: &Path, units: u32) -> PathBuf {
    record_with(folder, "r2_units", units)
}

/// The committed record with the count NAME set to `units`
fn record_with(folder: &Path, name: &str, units: u32) -> PathBuf {
    let text = fs::read_to_string(path("designs/ldo12.toml")).expect("record");
    let key = format!("{name} ");
    let mut found = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            if !line.starts_with(&key) {
                return line.to_string();
            }
            found += 1;
            format!("{name:<16} = {units}")
        })
        .collect();
    assert_eq!(found, 1, "the record holds one {name}");
    let written = folder.join("ldo12.toml");
    fs::write(&written, lines.join("\n") + "\n").expect("record copy");
    written
}

/// VREF of the stand-in bandgap, 0.6 V at 27 C times 1 + linear_tc dT +
/// square_tc dT^2, as the fixtures set it
#[derive(Clone, Copy)]
struct Curve {
    linear_tc: f64,
    square_tc: f64,
}

const STRAIGHT_CURVE: Curve = Curve { linear_tc: 2e-4, square_tc: 0.0 };
const WARM_CURVE:     Curve = Curve { linear_tc: 9.6e-5, square_tc: -1e-6 };

/// Study outputs with the branch current at 27 C, one rppd unit at typ,
/// and a block every 5 C and at 27 C whose VBE and delta VBE give the
/// curve with R0, R1 and R2 of 6, 50 and 30 units: delta VBE 50.4 mV +
/// 0.24 mV/K dT, and VBE = (VREF - 30/6 delta VBE) / (30/50).
fn studies(folder: &Path, branch_ua: &str, unit_ohm: &str, curve: Curve) -> (PathBuf, PathBuf) {
    let ratio = folder.join("ratio.out");
    let rppd = folder.join("rppd_unit.out");
    let mut grid: Vec<i32> = (-40..=125).step_by(5).collect();
    grid.insert(14, 27); // after 25 C
    let mut ratio_text = String::new();
    for celsius in grid {
        let rise = f64::from(celsius - 27);
        let vref = 0.6 * (1.0 + curve.linear_tc * rise + curve.square_tc * rise * rise);
        let dvbe = 0.0504 + 0.00024 * rise;
        let vbe = (vref - 5.0 * dvbe) / 0.6;
        let branch = if celsius == 27 { branch_ua.to_string() } else { "2".to_string() };
        ratio_text.push_str(&format!(
            "Doing analysis at TEMP = {celsius}.000000 and TNOM = 27.000000\nbranch              =  2e-06\n\
             temp_c = {celsius}\nbranch_ua = {branch}\nvbe_v = {vbe:.7}\ndvbe_v = {dvbe:.7}\n"
        ));
    }
    ratio_text.push_str("r1_over_r0 = 8.3\n");
    fs::write(&ratio, ratio_text).expect("ratio.out");
    fs::write(&rppd, format!("rppd_typ_ohm = {unit_ohm}\nrppd_wcs_ohm = 11500\nrppd_bcs_ohm = 9200\n")).expect("rppd_unit.out");
    (ratio, rppd)
}

/// The study output edited by replacing FROM with TO once
fn edit(file: &Path, from: &str, to: &str) {
    let text = fs::read_to_string(file).expect("study output");
    assert!(text.contains(from), "{from}");
    fs::write(file, text.replacen(from, to, 1)).expect("edited study output");
}

/// The study output without its block at CELSIUS
fn drop_block(file: &Path, celsius: i32) {
    let text = fs::read_to_string(file).expect("study output");
    let start = text.find(&format!("Doing analysis at TEMP = {celsius}.")).expect("the block");
    let end = start + 1 + text[start + 1..].find("Doing analysis").expect("a later block");
    fs::write(file, format!("{}{}", &text[..start], &text[end..])).expect("edited study output");
}

/// Runs kaldo second-figures and gives its success, stdout and stderr
fn kaldo(dc: &Path, temp: &Path, ratio: &Path, rppd: &Path, record: &Path) -> (bool, String, String) {
    let run = Command::new(env!("CARGO_BIN_EXE_kaldo"))
        .arg("second-figures")
        .arg("--dc").arg(dc)
        .arg("--temp").arg(temp)
        .arg("--ratio").arg(ratio)
        .arg("--rppd").arg(rppd)
        .arg("--record").arg(record)
        .output()
        .expect("kaldo runs");
    (run.status.success(), String::from_utf8_lossy(&run.stdout).to_string(), String::from_utf8_lossy(&run.stderr).to_string())
}

const DC:       &str = "tests/fixtures/second_figures/bandgap_dc_tt.out";
const FAILED:   &str = "tests/fixtures/second_figures/bandgap_dc_tt_failed.out";
const STRAIGHT: &str = "tests/fixtures/second_figures/bandgap_temp_tt_straight.out";
const WARM:     &str = "tests/fixtures/second_figures/bandgap_temp_tt_warm_peak.out";

// ============================================================================
// Verdicts
// ============================================================================

// 30 x 10 kOhm x 2 uA = 0.6 V against VREF 0.6 V; a straight 0.59196 V to
// 0.61176 V over 0.6 V at 27 C is 200 ppm/K by hand and by the bench.
#[test]
fn figures_that_agree_pass() {
    let folder = scratch("agree");
    let (ratio, rppd) = studies(&folder, "2", "10000", STRAIGHT_CURVE);
    let (success, stdout, stderr) = kaldo(&path(DC), &path(STRAIGHT), &ratio, &rppd, &record(&folder, 30));
    assert!(success, "{stdout}{stderr}");
    assert_eq!(stdout.matches(": within 1 %").count(), 2, "{stdout}");
    assert!(stdout.contains("0.611760 V at 125 C to 0.591960 V at -40 C, 0.600000 V at 27 C"), "{stdout}");
}

// 2.0201 uA: 0.60603 V by hand, VREF 0.995 % below, within; 2.0203 uA:
// 0.60609 V by hand, VREF 1.005 % below, a miss.
#[test]
fn reference_just_inside_and_just_past_1_percent() {
    for (branch, success) in [("2.0201", true), ("2.0203", false)] {
        let folder = scratch(&format!("reference_{branch}"));
        let (ratio, rppd) = studies(&folder, branch, "10000", STRAIGHT_CURVE);
        let (ran, stdout, stderr) = kaldo(&path(DC), &path(STRAIGHT), &ratio, &rppd, &record(&folder, 30));
        assert_eq!(ran, success, "{branch}: {stdout}{stderr}");
        assert_eq!(stdout.lines().any(|line| line.starts_with("bandgap_dc.vref") && line.ends_with("MISS")), !success, "{stdout}");
    }
}

// A peak at 75 C that the ends and 27 C miss: 0.6 x 1.002304 = 0.601382 V
// at 75 C, 0.6 x 0.989079 = 0.593447 V at -40 C, (0.601382 - 0.593447) /
// 0.6 V / 165 K = 80.15 ppm/K by hand against the bench's 80.152 ppm/K.
#[test]
fn a_peak_between_the_ends_is_followed() {
    let folder = scratch("warm_peak");
    let (ratio, rppd) = studies(&folder, "2", "10000", WARM_CURVE);
    let (success, stdout, stderr) = kaldo(&path(DC), &path(WARM), &ratio, &rppd, &record(&folder, 30));
    assert!(success, "{stdout}{stderr}");
    let line = stdout.lines().find(|line| line.starts_with("bandgap_temp.vref_ppm_per_k")).expect("the temperature line");
    assert!(line.contains("against 80.15 ppm/K by hand") && line.ends_with("within 1 %"), "{line}");
    assert!(line.contains("0.601382 V at 75 C to 0.593447 V at -40 C"), "{line}");
}

// The straight curve by hand, 200 ppm/K, against the bench's warm peak of
// 80.152 ppm/K
#[test]
fn a_hand_curve_apart_from_the_bench_is_a_miss() {
    let folder = scratch("apart");
    let (ratio, rppd) = studies(&folder, "2", "10000", STRAIGHT_CURVE);
    let (success, stdout, stderr) = kaldo(&path(DC), &path(WARM), &ratio, &rppd, &record(&folder, 30));
    assert!(!success, "{stdout}");
    assert!(stdout.lines().any(|line| line.starts_with("bandgap_temp.vref_ppm_per_k") && line.contains("against 200 ppm/K") && line.ends_with("MISS")), "{stdout}");
    assert!(stderr.contains("bandgap_temp.vref_ppm_per_k"), "{stderr}");
}

// ============================================================================
// Inputs that cannot be read
// ============================================================================

#[test]
fn a_missing_study_fails() {
    let folder = scratch("missing");
    let (ratio, _) = studies(&folder, "2", "10000", STRAIGHT_CURVE);
    let absent = folder.join("absent_rppd_unit.out");
    let (success, stdout, stderr) = kaldo(&path(DC), &path(STRAIGHT), &ratio, &absent, &record(&folder, 30));
    assert!(!success, "{stdout}");
    assert!(stderr.contains("absent_rppd_unit.out") && stderr.contains("cannot read"), "{stderr}");
}

#[test]
fn a_failed_bench_run_fails() {
    let folder = scratch("failed");
    let (ratio, rppd) = studies(&folder, "2", "10000", STRAIGHT_CURVE);
    let (success, stdout, stderr) = kaldo(&path(FAILED), &path(STRAIGHT), &ratio, &rppd, &record(&folder, 30));
    assert!(!success, "{stdout}");
    assert!(stderr.contains("gave no figures"), "{stderr}");
}

#[test]
fn a_garbled_or_absent_branch_current_fails() {
    for (label, branch) in [("garbled", "lots"), ("zero", "0")] {
        let folder = scratch(label);
        let (ratio, rppd) = studies(&folder, branch, "10000", STRAIGHT_CURVE);
        let (success, stdout, stderr) = kaldo(&path(DC), &path(STRAIGHT), &ratio, &rppd, &record(&folder, 30));
        assert!(!success, "{label}: {stdout}");
        assert!(stderr.contains("branch_ua"), "{label}: {stderr}");
    }
}

// The study with a second 25 C block, without VBE at 27 C, with a garbled
// delta VBE, without its 60 C block, and in the three-block form
#[test]
fn a_study_short_of_a_block_or_a_figure_fails() {
    let three = "temp_c = -40\nbranch_ua = 2.032\ntemp_c = 27\nbranch_ua = 2\ntemp_c = 125\nbranch_ua = 1.97639\nr1_over_r0 = 8.34401\n";
    for (label, from, to, message) in [
        ("second_25", "temp_c = 30\n", "temp_c = 25\n", "a second block at 25 C"),
        ("no_vbe", "temp_c = 27\nbranch_ua = 2\nvbe_v = 0.5800000\n", "temp_c = 27\nbranch_ua = 2\n", "block at 27 C holds no line vbe_v"),
        ("garbled", "dvbe_v = 0.0504000\n", "dvbe_v = 0.05O4\n", "dvbe_v \"0.05O4\" is not a finite number"),
    ] {
        let folder = scratch(label);
        let (ratio, rppd) = studies(&folder, "2", "10000", STRAIGHT_CURVE);
        edit(&ratio, from, to);
        let (success, stdout, stderr) = kaldo(&path(DC), &path(STRAIGHT), &ratio, &rppd, &record(&folder, 30));
        assert!(!success, "{label}: {stdout}");
        assert!(stderr.contains(message), "{label}: {stderr}");
    }
    let folder = scratch("no_60");
    let (ratio, rppd) = studies(&folder, "2", "10000", STRAIGHT_CURVE);
    drop_block(&ratio, 60);
    let (success, stdout, stderr) = kaldo(&path(DC), &path(STRAIGHT), &ratio, &rppd, &record(&folder, 30));
    assert!(!success, "{stdout}");
    assert!(stderr.contains("holds no block temp_c = 60 of the bench's grid"), "{stderr}");
    let folder = scratch("three_blocks");
    let (ratio, rppd) = studies(&folder, "2", "10000", STRAIGHT_CURVE);
    fs::write(&ratio, three).expect("three-block study");
    let (success, stdout, stderr) = kaldo(&path(DC), &path(STRAIGHT), &ratio, &rppd, &record(&folder, 30));
    assert!(!success, "{stdout}");
    assert!(stderr.contains("block at -40 C holds no line vbe_v"), "{stderr}");
}

#[test]
fn a_record_without_r0_units_fails() {
    let folder = scratch("no_r0");
    let (ratio, rppd) = studies(&folder, "2", "10000", STRAIGHT_CURVE);
    let (success, stdout, stderr) = kaldo(&path(DC), &path(STRAIGHT), &ratio, &rppd, &record_with(&folder, "r0_units", 0));
    assert!(!success, "{stdout}");
    assert!(stderr.contains("bgr_core.r0_units"), "{stderr}");
}
