// ----------------------------------------------------------------------------
// benches.rs    The ldo12 benches on ideal stand-ins
// ----------------------------------------------------------------------------

use std::env;
use std::fs;
use std::path::Path;

use kaldo::spice::{self, Measures, SpiceError};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const VDD:  f64  = 2.5;

const DC:      &[&str] = &["vout", "iq_ua"];
const LINE:    &[&str] = &["reg_mv_per_v"];
const LOAD:    &[&str] = &["reg_mv_per_ma"];
const PD:      &[&str] = &["ipd_na"];
const LOOP:    &[&str] = &["pm_deg", "gain_db", "ugf_hz"];
const PSRR:    &[&str] = &["psrr_1meg_db"];
const NOISE:   &[&str] = &["noise_uv"];
const STEP:    &[&str] = &["undershoot_mv", "overshoot_mv", "vout_peak"];
const STARTUP: &[&str] = &["settle_us"];
const RAMP:    &[&str] = &["vout_peak", "settle_us"];

// ============================================================================
// Harness
// ============================================================================

fn read(relative: &str) -> String {
    let path = Path::new(ROOT).join(relative);
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

/// The deck as signoff builds it: the bench's title, the row's parameters,
/// the stand-in, the bench's body, and the row's parameters again.
fn deck(bench: &str, stand_in: &str, parameters: &[(&str, f64)]) -> String {
    let text  = read(&format!("benches/ldo12_{bench}.sp"));
    let cell  = read(&format!("tests/cases/benches/{stand_in}.sp"));
    let (title, body) = text.split_once('\n').expect("bench has a title line");
    let end = body.rfind("\n.end").expect("bench ends with .end");
    let mut rows = format!(".param vdd = {VDD}\n");
    for (name, value) in parameters {
        rows.push_str(&format!(".param {name} = {value:e}\n"));
    }
    format!("{title}\n.temp 27\n{rows}{cell}{}\n{rows}.end\n", &body[..end])
}

/// Runs one bench on one stand-in in its own folder
fn run(
    label: &str,
    bench: &str,
    stand_in: &str,
    parameters: &[(&str, f64)],
    names: &[&str],
) -> Result<Measures, SpiceError> {
    let folder = env::temp_dir().join(format!("kaldo-benches-{}-{label}", std::process::id()));
    spice::run(&deck(bench, stand_in, parameters), &folder, 1, names)
}

fn measured(label: &str, bench: &str, stand_in: &str, parameters: &[(&str, f64)], names: &[&str]) -> Measures {
    run(label, bench, stand_in, parameters, names).unwrap_or_else(|error| panic!("{label}: {error}"))
}

fn near(measures: &Measures, name: &str, expected: f64, tolerance: f64) {
    let value = measures[name];
    assert!((value - expected).abs() <= tolerance, "{name} = {value}, expected {expected} within {tolerance}");
}

// ============================================================================
// Operating point and sweeps
// ============================================================================

// 50 kOhm from VIN: 2.5 V / 50 kOhm = 50 uA whatever the load, which the
// stand-in draws from VIN; VOUT = 1.2 V - 0.5 Ohm x 1 mA = 1.1995 V.
#[test]
fn dc_reads_vout_and_the_quiescent_current_apart_from_the_load() {
    let parameters = [("iload", 1e-3), ("droop", 0.5)];
    let measures = measured("dc", "dc", "static_regulator", &parameters, DC);
    near(&measures, "vout", 1.1995, 1e-6);
    near(&measures, "iq_ua", 50.0, 1e-3);
}

// VOUT 1.163 V, below 1.164 V; 2.5 V / 41 kOhm = 60.976 uA, above 60 uA.
#[test]
fn dc_reads_just_past_its_limits() {
    let parameters = [("level", 1.163), ("quiet_resistance", 41e3)];
    let measures = measured("dc_past", "dc", "static_regulator", &parameters, DC);
    near(&measures, "vout", 1.163, 1e-6);
    near(&measures, "iq_ua", 60.976, 1e-3);
}

// VOUT = 1.2 V + k (VIN - 2.5 V): 2 mV/V, and 5.2 mV/V past the 5 mV/V limit,
// both at the full 10 mA load.
#[test]
fn line_reads_the_slope_of_vout_on_vin() {
    for (label, slope, expected) in [("line", 2e-3, 2.0), ("line_past", 5.2e-3, 5.2)] {
        let parameters = [("line_slope", slope), ("iload", 10e-3)];
        let measures = measured(label, "line", "static_regulator", &parameters, LINE);
        near(&measures, "reg_mv_per_v", expected, 1e-3);
    }
}

// VOUT = 1.2 V - R i: R in Ohm is mV/mA, 0.5 and 1.05 past the 1 mV/mA limit.
#[test]
fn load_reads_the_droop_resistance() {
    for (label, droop) in [("load", 0.5), ("load_past", 1.05)] {
        let measures = measured(label, "load", "static_regulator", &[("droop", droop)], LOAD);
        near(&measures, "reg_mv_per_ma", droop, 1e-4);
    }
}

// 2.5 V / 24.5 MOhm = 102.041 nA, past 100 nA; the output is off with EN low,
// so the 10 mA row's load conductance draws nothing.
#[test]
fn pd_reads_the_vin_current_with_en_low() {
    let parameters = [("quiet_resistance", 24.5e6), ("iload", 10e-3)];
    let measures = measured("pd", "pd", "static_regulator", &parameters, PD);
    near(&measures, "ipd_na", 102.041, 1e-3);
}

// ============================================================================
// Small signal
// ============================================================================

// T0 = 1000, output pole 1 kHz, amplifier pole 1 MHz:
//   |T| = 1 where (1 + (f/1 kHz)^2)(1 + (f/1 MHz)^2) = 1e6: f = 786.151 kHz
//   phase = -atan(786.151) - atan(0.786151) = -89.9271 - 38.1727 = -128.0998 deg
//   margin 51.9002 deg; at 1 Hz, 60 dB - 10 log10(1 + 1e-6) = 59.999996 dB
#[test]
fn loop_reads_the_hand_margin_of_a_two_pole_loop() {
    let measures = measured("loop", "loop", "two_pole_loop", &[], LOOP);
    near(&measures, "pm_deg", 51.9002, 0.01);
    near(&measures, "ugf_hz", 786_151.0, 100.0);
    near(&measures, "gain_db", 60.0, 1e-3);
}

// 100 pF of load doubles the output capacitance, output pole 500 Hz:
//   (1 + (f/500 Hz)^2)(1 + (f/1 MHz)^2) = 1e6: f = 455.090 kHz
//   phase = -89.9371 - 24.4698 = -114.4068 deg, margin 65.5932 deg
#[test]
fn loop_load_capacitance_moves_the_output_pole() {
    let measures = measured("loop_cload", "loop", "two_pole_loop", &[("cload", 100e-12)], LOOP);
    near(&measures, "pm_deg", 65.5932, 0.01);
    near(&measures, "ugf_hz", 455_090.0, 100.0);
}

// Amplifier pole 680 kHz: f = 697.874 kHz,
//   phase = -89.9179 - 45.7432 = -135.6611 deg, margin 44.3389 deg, below 45
#[test]
fn loop_margin_just_below_45_degrees_reads_below() {
    let measures = measured("loop_past", "loop", "two_pole_loop", &[("amplifier_pole", 680e3)], LOOP);
    near(&measures, "pm_deg", 44.3389, 0.01);
    near(&measures, "ugf_hz", 697_874.0, 100.0);
}

// Reversed amplifier: T starts at -180 deg, margin 51.9002 - 180 = -128.0998 deg
#[test]
fn loop_with_the_sign_reversed_reads_a_negative_margin() {
    let measures = measured("loop_reversed", "loop", "two_pole_loop", &[("loop_sign", -1.0)], LOOP);
    near(&measures, "pm_deg", -128.0998, 0.01);
    near(&measures, "gain_db", 60.0, 1e-3);
}

// VIN through 1 kOhm and RC = 1.6 us: w RC = 2 pi 1 MHz 1.6 us = 10.0531,
// 20 log10(1 / sqrt(1 + 101.0647)) = -20.0888 dB; RC = 1.5 us: w RC = 9.4248,
// -10 log10(1 + 88.8264) = -19.5340 dB, past the -20 dB limit.
#[test]
fn psrr_reads_an_rc_filter_at_1_mhz() {
    for (label, time, expected) in [("psrr", 1.6e-6, -20.0888), ("psrr_past", 1.5e-6, -19.5340)] {
        let measures = measured(label, "psrr", "supply_filter", &[("filter_time", time)], PSRR);
        near(&measures, "psrr_1meg_db", expected, 1e-3);
    }
}

// 1 MOhm at 300.15 K: 4kTR = 1.65761e-14 V^2/Hz over 99 990 Hz: 40.7117 uV.
// With 100 pF of load the corner is 1 / (2 pi 1 MOhm 100 pF) = 1591.55 Hz:
//   4kTR fc (atan(1e5 / fc) - atan(10 / fc)) = 1.65761e-14 x 1591.55 x 1.548599
//   = 4.0855e-11 V^2, 6.3918 uV.
#[test]
fn noise_reads_a_resistor_alone_and_behind_the_load_capacitance() {
    for (label, cload, expected) in [("noise", 0.0, 40.7117), ("noise_cload", 100e-12, 6.3918)] {
        let measures = measured(label, "noise", "thermal_output", &[("cload", cload)], NOISE);
        near(&measures, "noise_uv", expected, 1e-3 * expected);
    }
}

// ============================================================================
// Transients
// ============================================================================

// Droop 2 Ohm, kick 20 V/A through a 200 ns high-pass, 100 ns edges:
//   high-pass peak per ampere = (200/100)(1 - e^-0.5) = 0.786939
//   undershoot = 2 x 10 mA + 20 x 10 mA x 0.786939 = 20 + 157.388 = 177.388 mV
//   overshoot = 157.388 mV over the final 1.2 V, peak 1.357388 V
// From 1 mA the step is 9 mA: 18 + 141.649 = 159.649 mV and 141.649 mV over
// 1.198 V, peak 1.339649 V.
#[test]
fn step_reads_the_hand_excursions() {
    let cases = [("step", 0.0, 177.388, 157.388, 1.357388), ("step_base", 1e-3, 159.649, 141.649, 1.339649)];
    for (label, base, undershoot, overshoot, peak) in cases {
        let measures = measured(label, "step", "step_response", &[("iload", base)], STEP);
        near(&measures, "undershoot_mv", undershoot, 0.1);
        near(&measures, "overshoot_mv", overshoot, 0.1);
        near(&measures, "vout_peak", peak, 1e-4);
    }
}

// Kick 13 V/A: 20 + 102.302 = 122.302 mV, past 120 mV; kick 16 V/A: peak
// 1.2 + 0.16 x 0.786939 = 1.325910 V, past 1.32 V.
#[test]
fn step_reads_just_past_its_limits() {
    let measures = measured("step_under", "step", "step_response", &[("kick", 13.0)], STEP);
    near(&measures, "undershoot_mv", 122.302, 0.1);
    let measures = measured("step_peak", "step", "step_response", &[("kick", 16.0)], STEP);
    near(&measures, "vout_peak", 1.325910, 1e-4);
}

// Triangles of 250 mV and 200 mV after the release at 11 us take the peak to
// 1.45 V in either order; dips of 300 mV and 200 mV in the hold take VOUT to
// 1.2 - 0.02 - 0.3 = 0.88 V, an undershoot of 320 mV, in either order.
#[test]
fn step_picks_the_largest_excursion_in_either_order() {
    for (label, first, second) in [("step_peaks", 0.25, 0.2), ("step_peaks_reversed", 0.2, 0.25)] {
        let parameters = [("first_time", 14e-6), ("first_height", first), ("second_time", 18e-6), ("second_height", second)];
        let measures = measured(label, "step", "step_response", &parameters, STEP);
        near(&measures, "vout_peak", 1.45, 1e-4);
        near(&measures, "overshoot_mv", 250.0, 0.1);
    }
    for (label, first, second) in [("step_dips", -0.3, -0.2), ("step_dips_reversed", -0.2, -0.3)] {
        let parameters = [("first_time", 4e-6), ("first_height", first), ("second_time", 7e-6), ("second_height", second)];
        let measures = measured(label, "step", "step_response", &parameters, STEP);
        near(&measures, "undershoot_mv", 320.0, 0.1);
    }
}

// RC of 1 us behind a 10 ns EN ramp:
//   settle = tau ln(50 (tau/10 ns)(e^(10 ns/tau) - 1)) = 3.91202 + 0.00501 = 3.91703 us
// tau = 2.6 us leaves VOUT short of 1.2 V by A = 1.001926 x e^(-25/2.6) = 6.68e-5
// of it at 26 us, final 1.199920 V, so
//   settle = -2.6 ln((0.02 x 1.199920 / 1.2 + 6.68e-5) / 1.001926) = 10.1678 us,
// past the 10 us limit.
#[test]
fn startup_reads_tau_ln_50_after_the_edge() {
    for (label, tau, expected) in [("startup", 1e-6, 3.91703), ("startup_past", 2.6e-6, 10.1678)] {
        let measures = measured(label, "startup", "enabled_rc", &[("time_constant", tau)], STARTUP);
        near(&measures, "settle_us", expected, 0.01);
    }
}

// The 10 mA row's load conductance and 100 pF leave an ideal output as it is.
#[test]
fn startup_load_rows_keep_the_ideal_answer() {
    let parameters = [("iload", 10e-3), ("cload", 100e-12)];
    let measures = measured("startup_load", "startup", "enabled_rc", &parameters, STARTUP);
    near(&measures, "settle_us", 3.91703, 0.01);
}

// A final 1.16 V is a hung start and reads the whole window; 1.165 V settles.
#[test]
fn startup_final_value_band_edges() {
    let measures = measured("startup_hung", "startup", "enabled_rc", &[("final_level", 1.16)], STARTUP);
    near(&measures, "settle_us", 25.0, 1e-9);
    let measures = measured("startup_inside", "startup", "enabled_rc", &[("final_level", 1.165)], STARTUP);
    near(&measures, "settle_us", 3.91703, 0.01);
}

// Triangles 1 us wide at 8 us and 16 us against a 24 mV band: the late one
// peaks at 16.5 us and falls back inside at 16.5 + 0.5 (1 - 24/h) us, so
// 16.6 us for h = 30 mV and 16.88 us for h = 100 mV, 15.6 and 15.88 us after
// the EN edge, whatever the early one did.
#[test]
fn startup_reads_the_last_exit_from_the_band() {
    for (label, first, second, expected) in [("startup_late_small", 0.1, 0.03, 15.6), ("startup_late_large", 0.03, 0.1, 15.88)] {
        let parameters = [("first_time", 8e-6), ("first_height", first), ("second_time", 16e-6), ("second_height", second)];
        let measures = measured(label, "startup", "enabled_rc", &parameters, STARTUP);
        near(&measures, "settle_us", expected, 0.01);
    }
}

// VOUT = 1.2 VIN/VDD + K hp(VIN/VDD), hp a 2 us high-pass, window ramp + 15 us:
//   1 us ramp:  hp peak (2/1)(1 - e^-0.5) = 0.786939, peak 1.986939 V;
//               residue 0.786939 e^-7.5 = 0.000435, final 1.200435 V,
//               settle = -2 ln((0.02 x 1.200435 + 0.000435) / 0.786939) = 6.94354 us
//   50 us ramp: hp peak (2/50)(1 - e^-25) = 0.04, peak 1.24 V;
//               settle = -2 ln((0.02 x 1.200022 + 0.000022) / 0.04) = 1.01977 us
#[test]
fn ramp_reads_the_hand_peak_and_settling() {
    for (label, ramp, peak, settle) in [("ramp", 1e-6, 1.986939, 6.94354), ("ramp_slow", 50e-6, 1.24, 1.01977)] {
        let measures = measured(label, "ramp", "ramp_follower", &[("ramp", ramp)], RAMP);
        near(&measures, "vout_peak", peak, 1e-4);
        near(&measures, "settle_us", settle, 0.01);
    }
}

// K = 0.16: peak 1.2 + 0.16 x 0.786939 = 1.325910 V, past 1.32 V.
// K = 0.5 through 4 us: hp peak 4 (1 - e^-0.25) = 0.884797, residue
// 0.5 x 0.884797 x e^-3.75 = 0.010404, final 1.210404 V,
// settle = -4 ln((0.02 x 1.210404 + 0.010404) / 0.442398) = 10.1920 us, past 10 us.
#[test]
fn ramp_reads_just_past_its_limits() {
    let measures = measured("ramp_peak", "ramp", "ramp_follower", &[("kick", 0.16)], RAMP);
    near(&measures, "vout_peak", 1.325910, 1e-4);
    let measures = measured("ramp_settle", "ramp", "ramp_follower", &[("kick", 0.5), ("kick_time", 4e-6)], RAMP);
    near(&measures, "settle_us", 10.1920, 0.01);
}

// A final 1.0 V is a hung start and reads the 15 us after the ramp.
#[test]
fn ramp_hung_start_reads_the_window_after_the_ramp() {
    let measures = measured("ramp_hung", "ramp", "ramp_follower", &[("level", 1.0)], RAMP);
    near(&measures, "settle_us", 15.0, 1e-9);
}

// ============================================================================
// Figures that cannot be made
// ============================================================================

// A loop gain of 0.5 never crosses 0 dB, so there is no margin to print.
#[test]
fn loop_without_a_crossing_fails() {
    let failure = run("loop_no_crossing", "loop", "two_pole_loop", &[("loop_gain", 0.5)], LOOP);
    assert!(failure.is_err(), "printed {failure:?}");
}

// An output that ignores EN is already settled, so VOUT never leaves the band.
#[test]
fn startup_without_an_exit_from_the_band_fails() {
    let failure = run("startup_no_exit", "startup", "supply_filter", &[], STARTUP);
    assert!(failure.is_err(), "printed {failure:?}");
}
