// ----------------------------------------------------------------------------
// bgr_core_bench.rs    The delta VBE bench on ideal diode cores
// ----------------------------------------------------------------------------

use std::env;
use std::path::PathBuf;

use kaldo::spice::{self, SpiceError};

const BENCH: &str = include_str!("../benches/bgr_core_dvbe.sp");

struct Core {
    units:     u32,
    emission:  f64,
    r1b_scale: f64,
}

const IDEAL: Core = Core { units: 8, emission: 1.0, r1b_scale: 1.0 };

fn folder(test: &str) -> PathBuf {
    env::temp_dir().join(format!("kaldo-bench-{}-{test}", std::process::id()))
}

/// The bench with an ideal core of diodes and resistors in place of the drawn cell.
fn deck(core: &Core, celsius: f64) -> String {
    let mut cell = String::new();
    cell.push_str(&format!(".model unit d is=1e-17 n={}\n", core.emission));
    cell.push_str(".subckt bgr_core a b vss\n");
    cell.push_str("d1 a vss unit\n");
    for index in 0..core.units {
        cell.push_str(&format!("d2_{index} q2_base vss unit\n"));
    }
    cell.push_str("r0 b q2_base 72.8k\n");
    cell.push_str("r1a a vss 528k\n");
    cell.push_str(&format!("r1b b vss {}k\n", 528.0 * core.r1b_scale));
    cell.push_str(".ends\n");
    cell.push_str(&format!(".temp {celsius}\n"));
    let end = BENCH.rfind("\n.end").expect("bench ends with .end");
    format!("{}\n{}{}", &BENCH[..end], cell, &BENCH[end + 1..])
}

fn ratio(core: &Core, celsius: f64, test: &str) -> Result<f64, SpiceError> {
    let measures = spice::run(&deck(core, celsius), &folder(test), 1, &["dvbe_ratio", "branch_ua"])?;
    Ok(measures["dvbe_ratio"])
}

// ============================================================================
// Hand values
// ============================================================================

#[test]
fn ideal_pair_reads_one_at_two_temperatures() {
    for (celsius, test) in [(27.0, "ideal_27"), (125.0, "ideal_125")] {
        let value = ratio(&IDEAL, celsius, test).expect("bench runs");
        assert!((value - 1.0).abs() < 0.002, "{celsius} C: {value}");
    }
}

#[test]
fn seven_units_read_ln7_over_ln8() {
    let core = Core { units: 7, ..IDEAL };
    let value = ratio(&core, 27.0, "seven").expect("bench runs");
    let expected = 7f64.ln() / 8f64.ln();
    assert!((value - expected).abs() < 0.002, "{value} against {expected}");
    assert!(value < 0.995, "one eighth of Q2 lost must fall below the row's lower limit");
}

#[test]
fn emission_coefficient_scales_the_ratio() {
    let core = Core { emission: 1.04, ..IDEAL };
    let value = ratio(&core, 27.0, "emission").expect("bench runs");
    assert!((value - 1.04).abs() < 0.002, "{value}");
}

#[test]
fn low_current_crossing_is_passed_over() {
    let core = Core { r1b_scale: 1.02, ..IDEAL };
    let value = ratio(&core, 27.0, "crossing").expect("bench runs");
    assert!(value > 0.9 && value < 1.1, "the bench took the low-current crossing: {value}");
}

// ============================================================================
// Broken cores
// ============================================================================

#[test]
fn core_without_a_crossing_fails() {
    let core = Core { units: 1, ..IDEAL };
    assert!(ratio(&core, 27.0, "no_crossing").is_err());
}
