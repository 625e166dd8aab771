// ----------------------------------------------------------------------------
// bandgap_benches.rs    The bandgap benches on ideal stand-ins
// ----------------------------------------------------------------------------

use std::env;
use std::fs;
use std::path::{Path, PathBuf};

use kaldo::spice::{self, Measures, SpiceError};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");
const VDD:  f64  = 2.5;
const ROOM: f64  = 27.0;

const DC:      &[&str] = &["vref", "iq_ua", "ibias_amplifier_ua", "ibias_paths_ua"];
const LINE:    &[&str] = &["vref_mv_per_v"];
const STARTUP: &[&str] = &["settle_us", "vref_peak"];
const RAMP:    &[&str] = &["settle_us", "ready_early_us"];
const TEMP:    &[&str] = &["vref_ppm_per_k", "vref_cold", "vref_hot"];

// ============================================================================
// Harness
// ============================================================================

fn read(relative: &str) -> String {
    let path = Path::new(ROOT).join(relative);
    fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
}

/// The deck as signoff builds it: the bench's title, the corner's
/// temperature and the row's parameters, the kit's HV models for the bench
/// loads, the stand-in, the bench's body, and the row's parameters again.
fn deck(bench: &str, stand_in: &str, parameters: &[(&str, f64)], celsius: f64) -> String {
    let text = read(&format!("benches/bandgap_{bench}.sp"));
    let cell = read(&format!("tests/cases/benches/{stand_in}.sp"));
    let (title, body) = text.split_once('\n').expect("bench has a title line");
    let end = body.rfind("\n.end").expect("bench ends with .end");
    let mut rows = format!(".param vdd = {VDD}\n");
    for (name, value) in parameters {
        rows.push_str(&format!(".param {name} = {value:e}\n"));
    }
    format!("{title}\n.temp {celsius}\n{rows}.lib cornerMOShv.lib mos_tt\n{cell}{}\n{rows}.end\n", &body[..end])
}

fn folder(label: &str) -> PathBuf {
    env::temp_dir().join(format!("kaldo-bandgap-benches-{}-{label}", std::process::id()))
}

/// Runs one bench on one stand-in in its own folder at a temperature.
/// ngspice only warns of a nodeset on a net that does not exist, and then
/// drops it, so such a warning fails the run here.
fn run_at(
    label: &str,
    bench: &str,
    stand_in: &str,
    parameters: &[(&str, f64)],
    names: &[&str],
    celsius: f64,
) -> Result<Measures, SpiceError> {
    let run_dir = folder(label);
    let measures = spice::run(&deck(bench, stand_in, parameters, celsius), &run_dir, 1, names)?;
    for file in ["run.out", "run.err"] {
        let text = fs::read_to_string(run_dir.join(file)).unwrap_or_else(|error| panic!("{label}: {file}: {error}"));
        assert!(!text.contains("non-existent node"), "{label}: the nodeset names a net that the stand-in lacks:\n{text}");
    }
    Ok(measures)
}

fn run(label: &str, bench: &str, stand_in: &str, parameters: &[(&str, f64)], names: &[&str]) -> Result<Measures, SpiceError> {
    run_at(label, bench, stand_in, parameters, names, ROOM)
}

fn measured(label: &str, bench: &str, stand_in: &str, parameters: &[(&str, f64)], names: &[&str]) -> Measures {
    run(label, bench, stand_in, parameters, names).unwrap_or_else(|error| panic!("{label}: {error}"))
}

fn near(measures: &Measures, name: &str, expected: f64, tolerance: f64) {
    let value = measures[name];
    assert!((value - expected).abs() <= tolerance, "{name} = {value}, expected {expected} within {tolerance}");
}

// ============================================================================
// Operating point
// ============================================================================

// 2.5 V / 250 kOhm = 10 uA from VIN; the sinks take 2 uA and 0.5 uA from
// VLOAD, which i(vin) leaves out.
#[test]
fn dc_reads_vref_the_supply_current_and_each_sink() {
    let measures = measured("dc", "dc", "bandgap_static", &[], DC);
    near(&measures, "vref", 0.6, 1e-6);
    near(&measures, "iq_ua", 10.0, 1e-4);
    near(&measures, "ibias_amplifier_ua", 2.0, 1e-4);
    near(&measures, "ibias_paths_ua", 0.5, 1e-4);
}

// Sinks of 0.3 uA and 4 uA, the other way round, read each on its own port.
#[test]
fn dc_reads_each_sink_on_its_own_port() {
    let parameters = [("amplifier_current", 0.3e-6), ("paths_current", 4e-6)];
    let measures = measured("dc_sinks", "dc", "bandgap_static", &parameters, DC);
    near(&measures, "ibias_amplifier_ua", 0.3, 1e-4);
    near(&measures, "ibias_paths_ua", 4.0, 1e-4);
}

// VREF 0.6091 V and 0.5909 V, past 0.609 V and 0.591 V; 2.5 V / 205 kOhm =
// 12.1951 uA, past 12 uA.
#[test]
fn dc_reads_just_past_its_limits() {
    for (label, level) in [("dc_high", 0.6091), ("dc_low", 0.5909)] {
        let measures = measured(label, "dc", "bandgap_static", &[("vref_level", level)], DC);
        near(&measures, "vref", level, 1e-6);
    }
    let measures = measured("dc_current", "dc", "bandgap_static", &[("quiet_resistance", 205e3)], DC);
    near(&measures, "iq_ua", 12.1951, 1e-3);
}

// At 2.2 V with 1 mV/V: VREF = 0.6 - 0.3 mV = 0.5997 V, 2.2 V / 250 kOhm = 8.8 uA.
#[test]
fn dc_follows_the_rows_supply() {
    let parameters = [("vdd", 2.2), ("line_slope", 1e-3)];
    let measures = measured("dc_low_supply", "dc", "bandgap_static", &parameters, DC);
    near(&measures, "vref", 0.5997, 1e-6);
    near(&measures, "iq_ua", 8.8, 1e-4);
}

// ============================================================================
// Line
// ============================================================================

// VREF = 0.6 V + k (VIN - 2.5 V): |k| in mV/V whatever its sign, and
// 0.52 mV/V past the 0.5 mV/V limit in either sign.
#[test]
fn line_reads_the_size_of_the_slope_of_either_sign() {
    let cases = [("line_rising", 0.3e-3, 0.3), ("line_falling", -0.3e-3, 0.3), ("line_past", 0.52e-3, 0.52), ("line_past_falling", -0.52e-3, 0.52)];
    for (label, slope, expected) in cases {
        let measures = measured(label, "line", "bandgap_static", &[("line_slope", slope)], LINE);
        near(&measures, "vref_mv_per_v", expected, 1e-4);
    }
}

// ============================================================================
// Start-up
// ============================================================================

// RC behind a 10 ns EN ramp, k = (tau / 10 ns)(e^(10 ns / tau) - 1), window
// W = 10 us after the edge, final L (1 - k e^(-W/tau)):
//   VREF inside 1 % at tau ln(k / (0.01 (1 - k e^(-W/tau)) + k e^(-W/tau)))
//   tau = 0.5 us:  k = 1.010067, 2.30759 us; READY at half of 0.6 V, at
//                  tau ln(2 k) = 0.35158 us, is earlier
//   tau = 0.86 us: 3.96469 us, inside 4 us
//   tau = 0.87 us: 4.01062 us, past 4 us
#[test]
fn startup_reads_the_rc_settling_after_the_edge() {
    let cases = [("startup", 0.5e-6, 2.30759), ("startup_inside", 0.86e-6, 3.96469), ("startup_past", 0.87e-6, 4.01062)];
    for (label, tau, expected) in cases {
        let measures = measured(label, "startup", "bandgap_enabled_rc", &[("time_constant", tau)], STARTUP);
        near(&measures, "settle_us", expected, 0.005);
    }
}

// READY at 99.5 % of the final level comes at tau ln(k / 0.005) = 2.65417 us,
// after VREF is inside its band at 2.30759 us, so READY sets the time.
#[test]
fn startup_waits_for_a_late_ready() {
    let measures = measured("startup_late_ready", "startup", "bandgap_enabled_rc", &[("ready_fraction", 0.995)], STARTUP);
    near(&measures, "settle_us", 2.65417, 0.005);
}

// READY never rises: the whole window after the edge.
#[test]
fn startup_without_ready_reads_the_whole_window() {
    let measures = measured("startup_never_ready", "startup", "bandgap_enabled_rc", &[("ready_fraction", 1.5)], STARTUP);
    near(&measures, "settle_us", 10.0, 1e-9);
}

// A final VREF of 0.581 V or 0.619 V is a hung start and reads the whole
// window; 0.583 V and 0.617 V settle as 0.6 V does, in 2.30759 us.
#[test]
fn startup_final_value_band_edges() {
    for (label, level, expected) in [("startup_hung_low", 0.581, 10.0), ("startup_hung_high", 0.619, 10.0)] {
        let measures = measured(label, "startup", "bandgap_enabled_rc", &[("final_level", level)], STARTUP);
        near(&measures, "settle_us", expected, 1e-9);
    }
    for (label, level) in [("startup_inside_low", 0.583), ("startup_inside_high", 0.617)] {
        let measures = measured(label, "startup", "bandgap_enabled_rc", &[("final_level", level)], STARTUP);
        near(&measures, "settle_us", 2.30759, 0.005);
    }
}

// A 1 ns RC and a kick K kk e^(-t/1 us), kk = 100 (e^0.01 - 1) = 1.005017:
// from above (K = 0.1 V) and from below (K = -0.1 V) VREF is inside 1 % of
// its final 0.6 V +- 4.6 uV at -ln(0.01 final / (0.1 kk) + e^-10) us,
// 2.81765 us and 2.81766 us.
#[test]
fn startup_reads_a_final_value_approached_from_either_side() {
    for (label, kick, expected) in [("startup_from_above", 0.1, 2.81765), ("startup_from_below", -0.1, 2.81766)] {
        let parameters = [("time_constant", 1e-9), ("kick", kick)];
        let measures = measured(label, "startup", "bandgap_enabled_rc", &parameters, STARTUP);
        near(&measures, "settle_us", expected, 0.005);
    }
}

// Triangles 1 us wide at 5 us and 8 us on a settled 0.6 V, band 6 mV: the
// late one falls back inside at 8.5 + 0.5 (1 - 6 mV / h) us, 7.9 us after
// the edge for h = 30 mV and 7.97 us for h = 100 mV, whatever the early one
// did; the peak is 0.7 V in either order.
#[test]
fn startup_reads_the_last_exit_and_the_highest_peak_in_either_order() {
    for (label, first, second, expected) in [("startup_late_small", 0.1, 0.03, 7.9), ("startup_late_large", 0.03, 0.1, 7.97)] {
        let parameters = [("time_constant", 0.3e-6), ("first_time", 5e-6), ("first_height", first), ("second_time", 8e-6), ("second_height", second)];
        let measures = measured(label, "startup", "bandgap_enabled_rc", &parameters, STARTUP);
        near(&measures, "settle_us", expected, 0.005);
        near(&measures, "vref_peak", 0.7, 1e-4);
    }
}

// ============================================================================
// Ramp
// ============================================================================

// VIN passes 1 V at 0.4 of the ramp; VREF rises straight from 0 V to 0.6 V
// and passes a fifth, 0.12 V, a fifth of the way up:
//   1 us ramp:  VREF from 1 us to 3 us, a fifth at 1.4 us; READY at 1.1 us
//               with VIN at 2.5 V: 0.3 us early
//   50 us ramp: VREF from 30 us to 40 us, a fifth at 32 us; READY at 31 us
//               with VIN at 1.55 V: 1 us early
#[test]
fn ramp_reads_ready_ahead_of_a_fifth_of_vref() {
    let cases = [("ramp_early", 1e-6, 1e-6, 3e-6, 1.1e-6, 0.3), ("ramp_early_slow", 50e-6, 30e-6, 40e-6, 31e-6, 1.0)];
    for (label, ramp, rise_start, rise_end, ready_time, expected) in cases {
        let parameters = [("ramp", ramp), ("rise_start", rise_start), ("rise_end", rise_end), ("ready_time", ready_time)];
        let measures = measured(label, "ramp", "bandgap_ramped", &parameters, RAMP);
        near(&measures, "ready_early_us", expected, 1e-5);
    }
}

// READY high from VIN = 0.5 V counts only from VIN = 1 V, at 0.4 of the ramp:
//   1 us ramp:  READY at 0.2 us, VREF from 0.5 us to 1.5 us, a fifth at
//               0.7 us: 0.7 - 0.4 = 0.3 us
//   50 us ramp: READY at 10 us, VREF from 22 us to 32 us, a fifth at 24 us:
//               24 - 20 = 4 us
#[test]
fn ramp_counts_early_ready_only_with_vin_above_one_volt() {
    let cases = [("ramp_early_low_vin", 1e-6, 0.5e-6, 1.5e-6, 0.2e-6, 0.3), ("ramp_early_low_vin_slow", 50e-6, 22e-6, 32e-6, 10e-6, 4.0)];
    for (label, ramp, rise_start, rise_end, ready_time, expected) in cases {
        let parameters = [("ramp", ramp), ("rise_start", rise_start), ("rise_end", rise_end), ("ready_time", ready_time)];
        let measures = measured(label, "ramp", "bandgap_ramped", &parameters, RAMP);
        near(&measures, "ready_early_us", expected, 1e-5);
    }
}

// VREF from 1 us to 3 us passes a fifth at 1.4 us: READY at 1.5 us is not
// early, READY at 1.3 us is 0.1 us early.
#[test]
fn ramp_reads_ready_and_vref_in_either_order() {
    for (label, ready_time, expected) in [("ramp_ready_after", 1.5e-6, 0.0), ("ramp_ready_before", 1.3e-6, 0.1)] {
        let measures = measured(label, "ramp", "bandgap_ramped", &[("ready_time", ready_time)], RAMP);
        near(&measures, "ready_early_us", expected, 1e-5);
    }
}

// Pulses of READY before VREF passes a fifth at 1.4 us, READY for good at
// 4 us: 0.6 us to 0.7 us and 0.9 us to 1.2 us, 0.1 + 0.3 = 0.4 us; 0.6 us
// to 0.9 us and 1.0 us to 1.1 us, 0.3 + 0.1 = 0.4 us.
#[test]
fn ramp_totals_two_early_pulses_in_either_order_of_size() {
    let cases = [("ramp_pulses_short_first", 0.6e-6, 0.7e-6, 0.9e-6, 1.2e-6), ("ramp_pulses_long_first", 0.6e-6, 0.9e-6, 1.0e-6, 1.1e-6)];
    for (label, first_start, first_end, second_start, second_end) in cases {
        let parameters = [
            ("first_pulse_start", first_start),
            ("first_pulse_end", first_end),
            ("second_pulse_start", second_start),
            ("second_pulse_end", second_end),
        ];
        let measures = measured(label, "ramp", "bandgap_ramped", &parameters, RAMP);
        near(&measures, "ready_early_us", 0.4, 1e-5);
    }
}

// VREF is inside its band at 1 + 0.99 x 2 = 2.98 us; READY at 4.99 us and
// 5.01 us settles 3.99 us and 4.01 us after the 1 us ramp, inside and past
// 4 us. READY at 1.351 us and 1.349 us, before a fifth at 1.4 us, is 0.049 us
// and 0.051 us early, inside and past 0.05 us; 1e-5 us is well inside the
// 1 ns either side.
#[test]
fn ramp_reads_just_past_its_limits() {
    for (label, ready_time, expected) in [("ramp_settle_inside", 4.99e-6, 3.99), ("ramp_settle_past", 5.01e-6, 4.01)] {
        let measures = measured(label, "ramp", "bandgap_ramped", &[("ready_time", ready_time)], RAMP);
        near(&measures, "settle_us", expected, 1e-5);
    }
    for (label, ready_time, expected) in [("ramp_early_inside", 1.351e-6, 0.049), ("ramp_early_past", 1.349e-6, 0.051)] {
        let measures = measured(label, "ramp", "bandgap_ramped", &[("ready_time", ready_time)], RAMP);
        near(&measures, "ready_early_us", expected, 1e-5);
    }
}

// VREF is inside its band at 2.98 us and READY rises at 4 us: 3 us after
// the 1 us ramp.
#[test]
fn ramp_waits_for_a_late_ready() {
    let measures = measured("ramp_late_ready", "ramp", "bandgap_ramped", &[], RAMP);
    near(&measures, "settle_us", 3.0, 1e-5);
}

// VREF from 1 us to 5 us is inside its band at 1 + 0.99 x 4 = 4.96 us,
// after READY at 2 us: 3.96 us after the ramp.
#[test]
fn ramp_waits_for_a_late_vref() {
    let measures = measured("ramp_late_vref", "ramp", "bandgap_ramped", &[("rise_end", 5e-6), ("ready_time", 2e-6)], RAMP);
    near(&measures, "settle_us", 3.96, 1e-5);
}

// Triangles of +-30 mV, 1 us wide at 7 us, on a settled 0.6 V with a band of
// 6 mV: back inside at 7.5 + 0.5 (1 - 6 / 30) = 7.9 us, 6.9 us after the
// ramp, well after READY at 4 us.
#[test]
fn ramp_reads_the_last_entry_after_a_late_excursion() {
    for (label, height) in [("ramp_excursion_above", 0.03), ("ramp_excursion_below", -0.03)] {
        let measures = measured(label, "ramp", "bandgap_ramped", &[("triangle_time", 7e-6), ("triangle_height", height)], RAMP);
        near(&measures, "settle_us", 6.9, 1e-5);
    }
}

// 50 us ramp: VREF from 30 us to 40 us is inside at 39.9 us and READY rises
// at 41 us, both before the ramp ends, so 0; VREF from 45 us to 52 us is
// inside at 45 + 0.99 x 7 = 51.93 us and READY rises at 53 us, 3 us after.
#[test]
fn ramp_slow_counts_from_the_end_of_the_ramp() {
    let cases = [("ramp_slow_settled", 30e-6, 40e-6, 41e-6, 0.0), ("ramp_slow_after", 45e-6, 52e-6, 53e-6, 3.0)];
    for (label, rise_start, rise_end, ready_time, expected) in cases {
        let parameters = [("ramp", 50e-6), ("rise_start", rise_start), ("rise_end", rise_end), ("ready_time", ready_time)];
        let measures = measured(label, "ramp", "bandgap_ramped", &parameters, RAMP);
        near(&measures, "settle_us", expected, 1e-5);
    }
}

// READY at 100 us never rises in the 11 us window: the whole 10 us after
// the ramp.
#[test]
fn ramp_without_ready_reads_the_whole_window() {
    let measures = measured("ramp_never_ready", "ramp", "bandgap_ramped", &[("ready_time", 100e-6)], RAMP);
    near(&measures, "settle_us", 10.0, 1e-9);
}

// With READY at 2.5 us, a final VREF of 0.581 V or 0.619 V is a hung start
// and reads the whole window; 0.583 V and 0.617 V are inside their bands at
// 2.98 us as 0.6 V is, 1.98 us after the ramp.
#[test]
fn ramp_final_value_band_edges() {
    let cases = [
        ("ramp_hung_low",    0.581, 10.0),
        ("ramp_hung_high",   0.619, 10.0),
        ("ramp_inside_low",  0.583, 1.98),
        ("ramp_inside_high", 0.617, 1.98),
    ];
    for (label, level, expected) in cases {
        let measures = measured(label, "ramp", "bandgap_ramped", &[("final_level", level), ("ready_time", 2.5e-6)], RAMP);
        near(&measures, "settle_us", expected, 1e-5);
    }
}

// A start that hangs at 0 V, with READY switched on at 4 us: the fifth is
// taken of the nominal 0.6 V, so READY is early from 4 us to the end of the
// 11 us window, 7 us, and the settling reads the whole 10 us.
#[test]
fn ramp_reads_an_early_ready_on_a_hung_start() {
    let measures = measured("ramp_hung_early", "ramp", "bandgap_ramped", &[("final_level", 0.0)], RAMP);
    near(&measures, "ready_early_us", 7.0, 1e-3);
    near(&measures, "settle_us", 10.0, 1e-9);
}

// READY left undriven behind 1e15 Ohm rides up with VIN on the hold device's
// gate, above VIN/2 from the start: early from VIN passing 1 V at 0.4 us
// until VREF passes a fifth at 1.4 us, 1 us; with no rise of READY to wait
// for, VREF's last entry into its band at 2.98 us sets 1.98 us.
#[test]
fn ramp_reads_an_undriven_ready_as_early() {
    let measures = measured("ramp_undriven_ready", "ramp", "bandgap_ramped", &[("ready_resistance", 1e15)], RAMP);
    near(&measures, "ready_early_us", 1.0, 1e-3);
    near(&measures, "settle_us", 1.98, 1e-3);
}

// ============================================================================
// Temperature
// ============================================================================

// VREF = 0.6 V (1 + a (T - 27) + b (T - 27)^2) on the sweep's 5 C grid, box
// over VREF at 27 C, read between the 25 C and 30 C points, 0.6 V (1 + 6 b):
//   a = 0,       b = -1e-6: greatest 0.6 (1 - 4e-6) at 25 C, least
//                           0.6 (1 - 0.009604) at 125 C: 0.0096 / (1 - 6e-6)
//                           / 165 K = 58.1822 ppm/K; cold 0.5973066 V
//   a = 9.6e-5,  b = -1e-6: greatest 1.002304 at 75 C, least 0.989079 at
//                           -40 C: 80.1520 ppm/K
//   a = -1.04e-4, b = -1e-6: greatest 1.002704 at -25 C, least 0.980204 at
//                           125 C: 136.3645 ppm/K
//   a = 2e-4,    b = 0:     the ends, 0.59196 V to 0.61176 V, 200 ppm/K
#[test]
fn temp_reads_the_box_of_a_known_curve() {
    let cases = [
        ("temp_bow", 0.0, -1e-6, 58.1822, 0.5973066, 0.5942376),
        ("temp_warm_peak", 9.6e-5, -1e-6, 80.1520, 0.5934474, 0.5998824),
        ("temp_cold_peak", -1.04e-4, -1e-6, 136.3645, 0.6014874, 0.5881224),
        ("temp_straight", 2e-4, 0.0, 200.0, 0.59196, 0.61176),
    ];
    for (label, linear, square, ppm, cold, hot) in cases {
        let measures = measured(label, "temp", "bandgap_static", &[("linear_tc", linear), ("square_tc", square)], TEMP);
        near(&measures, "vref_ppm_per_k", ppm, 1e-3);
        near(&measures, "vref_cold", cold, 1e-6);
        near(&measures, "vref_hot", hot, 1e-6);
    }
}

// The sweep sets each point's temperature, so the corner's .temp of 125 C
// or -40 C leaves the bow's 58.1822 ppm/K as it is.
#[test]
fn temp_sweep_overrides_the_corners_temperature() {
    for (label, celsius) in [("temp_hot_corner", 125.0), ("temp_cold_corner", -40.0)] {
        let measures = run_at(label, "temp", "bandgap_static", &[("square_tc", -1e-6)], TEMP, celsius)
            .unwrap_or_else(|error| panic!("{label}: {error}"));
        near(&measures, "vref_ppm_per_k", 58.1822, 1e-3);
    }
}

// ============================================================================
// Figures that cannot be made
// ============================================================================

// READY high with EN low never rises after the edge, so there is no time.
#[test]
fn startup_with_ready_always_high_fails() {
    let failure = run("startup_ready_always", "startup", "bandgap_enabled_rc", &[("ready_always", 1.0)], STARTUP);
    assert!(failure.is_err(), "printed {failure:?}");
}

// A reference that ignores EN is already settled, so VREF never leaves the band.
#[test]
fn startup_without_an_exit_from_the_band_fails() {
    let failure = run("startup_always_on", "startup", "bandgap_static", &[("always_on", 1.0)], STARTUP);
    assert!(failure.is_err(), "printed {failure:?}");
}

// VREF at its final 0.6 V from time zero never enters its band.
#[test]
fn ramp_with_vref_settled_from_the_start_fails() {
    let failure = run("ramp_settled_from_start", "ramp", "bandgap_ramped", &[("initial_level", 0.6)], RAMP);
    assert!(failure.is_err(), "printed {failure:?}");
}

// A dead reference has no coefficient over its own 0 V.
#[test]
fn temp_of_a_dead_reference_fails() {
    let failure = run("temp_dead", "temp", "bandgap_static", &[("vref_level", 0.0)], TEMP);
    assert!(failure.is_err(), "printed {failure:?}");
}
