// ----------------------------------------------------------------------------
// guard_ring.rs    Closed p+ guard ring rule on generated npn13G2 layouts
// ----------------------------------------------------------------------------

use std::env;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

const RULE:        &str = concat!(env!("CARGO_MANIFEST_DIR"), "/rules/guard_ring.py");
const MAKE_CASES:  &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/guard_ring/make_cases.py");
const PYTHON:      &str = "/opt/eda/bin/python3";
const PDK_ROOT:    &str = "/opt/pdk";
const OPEN_RING:   &str = "has no closed p+ ring tied to VSS";
const AT_ORIGIN:   &str = "npn13G2 at (0.000, 0.000) um";
const OUTSIDE_NPN: &str = "npn13G2 at (20.000, 0.000) um";

// ----------------------------------------------------------------------------
// Case generation
// ----------------------------------------------------------------------------

fn cases() -> &'static Path {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    FOLDER.get_or_init(|| {
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("guard_ring");
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).expect("cannot create the case folder");
        let pdk_root = env::var("PDK_ROOT").unwrap_or_else(|_| PDK_ROOT.to_string());
        let output = Command::new("klayout")
            .env("KLAYOUT_PATH", format!("{pdk_root}/ihp-sg13g2/libs.tech/klayout"))
            .args(["-zz", "-r", MAKE_CASES, "-rd"])
            .arg(format!("out={}", folder.display()))
            .output()
            .unwrap_or_else(|error| panic!("cannot run klayout: {error}"));
        assert!(
            output.status.success(),
            "make_cases.py failed:\n{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        folder
    })
}

fn case(name: &str) -> PathBuf {
    let path = cases().join(format!("{name}.gds"));
    assert!(path.is_file(), "make_cases.py did not write {}", path.display());
    path
}

// ----------------------------------------------------------------------------
// Rule runs
// ----------------------------------------------------------------------------

fn run_rule(gds: &Path, cell: &str) -> (Option<i32>, String) {
    let python = env::var("PYTHON_EXE").ok().filter(|value| !value.is_empty());
    let python = python.unwrap_or_else(|| PYTHON.to_string());
    let output = Command::new(&python)
        .arg(RULE)
        .arg(gds)
        .arg(cell)
        .output()
        .unwrap_or_else(|error| panic!("cannot run {python}: {error}"));
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.trim().is_empty(), "guard_ring.py wrote to stderr:\n{stderr}");
    (output.status.code(), stdout)
}

fn assert_pass(name: &str, count: usize) {
    let (code, stdout) = run_rule(&case(name), name);
    assert_eq!(code, Some(0), "{name} should pass:\n{stdout}");
    assert_eq!(stdout.trim_end(), format!("guard_ring: pass, {count} npn13G2 inside rings"));
}

fn assert_fail(gds: &Path, cell: &str, words: &[&str]) -> Vec<String> {
    let (code, stdout) = run_rule(gds, cell);
    assert_eq!(code, Some(1), "{cell} should fail:\n{stdout}");
    let lines: Vec<String> = stdout.lines().map(str::to_string).collect();
    assert!(!lines.is_empty(), "{cell} failed without a message");
    for line in &lines {
        assert!(line.starts_with("guard_ring: FAIL"), "{cell} printed an unexpected line: {line}");
    }
    for word in words {
        assert!(stdout.contains(word), "{cell} failure lacks \"{word}\":\n{stdout}");
    }
    lines
}

// Pseudo-random bytes from a fixed seed keep the garbled case reproducible.
fn garbled_bytes(length: usize) -> Vec<u8> {
    let mut state: u64 = 0x9e37_79b9_7f4a_7c15;
    (0..length)
        .map(|_| {
            state ^= state << 13;
            state ^= state >> 7;
            state ^= state << 17;
            (state >> 24) as u8
        })
        .collect()
}

// ----------------------------------------------------------------------------
// Passing layouts
// ----------------------------------------------------------------------------

#[test]
fn closed_ring_labelled_vss_passes() {
    assert_pass("closed", 1);
}

#[test]
fn ring_contacted_on_one_side_passes() {
    assert_pass("contacts_on_bottom_only", 1);
}

#[test]
fn ring_tied_to_vss_through_metal2_passes() {
    assert_pass("vss_through_metal2", 1);
}

#[test]
fn ring_one_grid_step_clear_of_the_device_passes() {
    assert_pass("ring_just_clear", 1);
}

// ----------------------------------------------------------------------------
// Failing layouts
// ----------------------------------------------------------------------------

#[test]
fn ring_with_gap_fails() {
    assert_fail(&case("gap_in_ring"), "gap_in_ring", &[AT_ORIGIN, OPEN_RING]);
}

#[test]
fn ring_with_one_grid_step_gap_fails() {
    assert_fail(&case("one_step_gap"), "one_step_gap", &[AT_ORIGIN, OPEN_RING]);
}

#[test]
fn ring_one_grid_step_over_the_device_fails() {
    assert_fail(&case("ring_over_device"), "ring_over_device", &[AT_ORIGIN, OPEN_RING]);
}

#[test]
fn missing_ring_fails() {
    assert_fail(&case("no_ring"), "no_ring", &[AT_ORIGIN, OPEN_RING]);
}

#[test]
fn ring_labelled_vdd_fails() {
    assert_fail(&case("vdd_label"), "vdd_label", &[AT_ORIGIN, OPEN_RING]);
}

#[test]
fn ring_without_contacts_fails() {
    assert_fail(&case("no_contacts"), "no_contacts", &[AT_ORIGIN, OPEN_RING]);
}

#[test]
fn npn_outside_ring_fails_and_is_named() {
    let lines = assert_fail(&case("one_outside"), "one_outside", &[OUTSIDE_NPN, OPEN_RING]);
    assert_eq!(lines.len(), 1, "only the outside npn13G2 should be reported:\n{lines:#?}");
}

#[test]
fn cell_without_npn_fails() {
    assert_fail(&case("no_npn"), "no_npn", &["has no npn13G2"]);
}

// ----------------------------------------------------------------------------
// Checks that cannot run
// ----------------------------------------------------------------------------

#[test]
fn garbled_file_fails() {
    let path = cases().join("garbled.gds");
    fs::write(&path, garbled_bytes(4096)).expect("cannot write the garbled file");
    assert_fail(&path, "closed", &["cannot read"]);
}

#[test]
fn truncated_file_fails() {
    let whole = fs::read(case("closed")).expect("cannot read closed.gds");
    let path = cases().join("truncated.gds");
    fs::write(&path, &whole[..whole.len() / 2]).expect("cannot write the truncated file");
    assert_fail(&path, "closed", &["cannot read"]);
}

#[test]
fn missing_file_fails() {
    let path = cases().join("absent.gds");
    assert_fail(&path, "closed", &["cannot read", "no such file"]);
}

#[test]
fn missing_cell_fails() {
    assert_fail(&case("closed"), "absent", &["cell absent not found"]);
}
