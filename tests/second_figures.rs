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
    let text = fs::read_to_string(path("designs/ldo12.toml")).expect("record");
    let lines: Vec<String> = text
        .lines()
        .map(|line| if line.starts_with("r2_units ") { format!("r2_units         = {units}") } else { line.to_string() })
        .collect();
    assert_eq!(lines.iter().filter(|line| line.starts_with("r2_units ")).count(), 1, "the record holds one r2_units");
    let written = folder.join("ldo12.toml");
    fs::write(&written, lines.join("\n") + "\n").expect("record copy");
    written
}

/// Study outputs with the branch current at 27 C and one rppd unit at typ
fn studies(folder: &Path, branch_ua: &str, unit_ohm: &str) -> (PathBuf, PathBuf) {
    let ratio = folder.join("ratio.out");
    let rppd = folder.join("rppd_unit.out");
    let ratio_text = format!(
        "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nbranch              =  2.1e-06\ntemp_c = -40\nbranch_ua = 2.1\n\
         Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ntemp_c = 27\nbranch_ua = {branch_ua}\n\
         temp_c = 125\nbranch_ua = 1.9\nr1_over_r0 = 8.3\n"
    );
    fs::write(&ratio, ratio_text).expect("ratio.out");
    fs::write(&rppd, format!("rppd_typ_ohm = {unit_ohm}\nrppd_wcs_ohm = 11500\nrppd_bcs_ohm = 9200\n")).expect("rppd_unit.out");
    (ratio, rppd)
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
    let (ratio, rppd) = studies(&folder, "2", "10000");
    let (success, stdout, stderr) = kaldo(&path(DC), &path(STRAIGHT), &ratio, &rppd, &record(&folder, 30));
    assert!(success, "{stdout}{stderr}");
    assert_eq!(stdout.matches(": within 1 %").count(), 2, "{stdout}");
}

// 2.0201 uA: 0.60603 V by hand, VREF 0.995 % below, within; 2.0203 uA:
// 0.60609 V by hand, VREF 1.005 % below, a miss.
#[test]
fn reference_just_inside_and_just_past_1_percent() {
    for (branch, success) in [("2.0201", true), ("2.0203", false)] {
        let folder = scratch(&format!("reference_{branch}"));
        let (ratio, rppd) = studies(&folder, branch, "10000");
        let (ran, stdout, stderr) = kaldo(&path(DC), &path(STRAIGHT), &ratio, &rppd, &record(&folder, 30));
        assert_eq!(ran, success, "{branch}: {stdout}{stderr}");
        assert_eq!(stdout.lines().any(|line| line.starts_with("bandgap_dc.vref") && line.ends_with("MISS")), !success, "{stdout}");
    }
}

// A peak at 75 C that the ends and 27 C miss: (0.6 - 0.59345) / 0.6 V / 165 K
// = 66.16 ppm/K by hand against the bench's box of 80.152 ppm/K.
#[test]
fn a_peak_between_the_points_is_a_miss() {
    let folder = scratch("warm_peak");
    let (ratio, rppd) = studies(&folder, "2", "10000");
    let (success, stdout, stderr) = kaldo(&path(DC), &path(WARM), &ratio, &rppd, &record(&folder, 30));
    assert!(!success, "{stdout}");
    assert!(stdout.lines().any(|line| line.starts_with("bandgap_temp.vref_ppm_per_k") && line.contains("66.16") && line.ends_with("MISS")), "{stdout}");
    assert!(stderr.contains("bandgap_temp.vref_ppm_per_k"), "{stderr}");
}

// ============================================================================
// Inputs that cannot be read
// ============================================================================

#[test]
fn a_missing_study_fails() {
    let folder = scratch("missing");
    let (ratio, _) = studies(&folder, "2", "10000");
    let absent = folder.join("absent_rppd_unit.out");
    let (success, stdout, stderr) = kaldo(&path(DC), &path(STRAIGHT), &ratio, &absent, &record(&folder, 30));
    assert!(!success, "{stdout}");
    assert!(stderr.contains("absent_rppd_unit.out") && stderr.contains("cannot read"), "{stderr}");
}

#[test]
fn a_failed_bench_run_fails() {
    let folder = scratch("failed");
    let (ratio, rppd) = studies(&folder, "2", "10000");
    let (success, stdout, stderr) = kaldo(&path(FAILED), &path(STRAIGHT), &ratio, &rppd, &record(&folder, 30));
    assert!(!success, "{stdout}");
    assert!(stderr.contains("gave no figures"), "{stderr}");
}

#[test]
fn a_garbled_or_absent_branch_current_fails() {
    for (label, branch) in [("garbled", "lots"), ("zero", "0")] {
        let folder = scratch(label);
        let (ratio, rppd) = studies(&folder, branch, "10000");
        let (success, stdout, stderr) = kaldo(&path(DC), &path(STRAIGHT), &ratio, &rppd, &record(&folder, 30));
        assert!(!success, "{label}: {stdout}");
        assert!(stderr.contains("branch_ua"), "{label}: {stderr}");
    }
}
