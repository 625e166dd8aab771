// ----------------------------------------------------------------------------
// predictions.rs    Prediction files, signoff output and the verdicts
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use kaldo::gmid::Tables;
use kaldo::predictions::{self, Comparison, Prediction, Run, Verdict};
use kaldo::sizing::predict::Condition;
use kaldo::sizing::stages::CornerTables;
use kaldo::sizing::{self, DesignSpec, Limits};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

const PREDICTION_COLUMNS: &str = "key,value,unit,figure,corner,vdd,iload,cload,samples";
const SIMULATED_COLUMNS:  &str = "figure,corner,vdd,iload,cload,other,samples,value";

fn path(relative: &str) -> PathBuf {
    Path::new(ROOT).join(relative)
}

fn scratch(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("predictions").join(test);
    fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

fn predicted(lines: &[&str]) -> Vec<Prediction> {
    predictions::parse_predictions("predictions.csv", &format!("# test\n{PREDICTION_COLUMNS}\n{}\n", lines.join("\n"))).expect("predictions")
}

fn simulated(lines: &[&str]) -> Vec<predictions::Simulated> {
    predictions::parse_simulated("simulated.csv", &format!("# test\n{SIMULATED_COLUMNS}\n{}\n", lines.join("\n"))).expect("simulated")
}

fn verdict<'a>(comparisons: &'a [Comparison], key: &str) -> &'a Verdict {
    &comparisons.iter().find(|comparison| comparison.prediction.key == key).unwrap_or_else(|| panic!("no {key}")).verdict
}

// ============================================================================
// Verdicts
// ============================================================================

#[test]
fn just_inside_and_just_outside_25_percent_on_each_side() {
    let listed = predicted(&[
        "above_inside,100,uA,dc.a,tt,2.5,0,0,0",
        "above_outside,100,uA,dc.b,tt,2.5,0,0,0",
        "below_inside,100,uA,dc.c,tt,2.5,0,0,0",
        "below_outside,100,uA,dc.d,tt,2.5,0,0,0",
        "at_the_edge,100,uA,dc.e,tt,2.5,0,0,0",
    ]);
    let figures = simulated(&[
        "dc.a,tt,2.5,0,0,,0,124.99",
        "dc.b,tt,2.5,0,0,,0,125.01",
        "dc.c,tt,2.5,0,0,,0,75.01",
        "dc.d,tt,2.5,0,0,,0,74.99",
        "dc.e,tt,2.5,0,0,,0,125",
    ]);
    let comparisons = predictions::compare(&listed, &figures);
    assert_eq!(verdict(&comparisons, "above_inside"), &Verdict::Within(124.99));
    assert_eq!(verdict(&comparisons, "above_outside"), &Verdict::Apart(125.01));
    assert_eq!(verdict(&comparisons, "below_inside"), &Verdict::Within(75.01));
    assert_eq!(verdict(&comparisons, "below_outside"), &Verdict::Apart(74.99));
    assert_eq!(verdict(&comparisons, "at_the_edge"), &Verdict::Within(125.0));
    let table = predictions::table(&comparisons);
    assert!(table.lines().any(|line| line.starts_with("above_outside") && line.contains("1.25") && line.ends_with("MISS")), "{table}");
    assert!(table.lines().any(|line| line.starts_with("below_inside") && line.contains("0.7501") && line.ends_with("within 25 %")), "{table}");
}

#[test]
fn a_negative_prediction_is_judged_on_its_magnitude() {
    let listed = predicted(&[
        "deeper_inside,-20,dB,psrr.a,ff,2.7,0,0,0",
        "deeper_outside,-20,dB,psrr.b,ff,2.7,0,0,0",
        "shallower_inside,-20,dB,psrr.c,ff,2.7,0,0,0",
        "shallower_outside,-20,dB,psrr.d,ff,2.7,0,0,0",
        "other_sign,-20,dB,psrr.e,ff,2.7,0,0,0",
    ]);
    let figures = simulated(&[
        "psrr.a,ff,2.7,0,0,,0,-24.9",
        "psrr.b,ff,2.7,0,0,,0,-25.1",
        "psrr.c,ff,2.7,0,0,,0,-15.1",
        "psrr.d,ff,2.7,0,0,,0,-14.9",
        "psrr.e,ff,2.7,0,0,,0,20",
    ]);
    let comparisons = predictions::compare(&listed, &figures);
    assert!(matches!(verdict(&comparisons, "deeper_inside"), Verdict::Within(_)));
    assert!(matches!(verdict(&comparisons, "deeper_outside"), Verdict::Apart(_)));
    assert!(matches!(verdict(&comparisons, "shallower_inside"), Verdict::Within(_)));
    assert!(matches!(verdict(&comparisons, "shallower_outside"), Verdict::Apart(_)));
    assert!(matches!(verdict(&comparisons, "other_sign"), Verdict::Apart(_)));
}

#[test]
fn a_figure_is_matched_only_at_the_prediction_s_own_condition() {
    let listed = predicted(&[
        "gain,97.85,dB,loop.gain_db,ss,2.2,1e-4,1e-10,0",
        "spread,1.9,%,dc.vout,tt,2.5,0,0,30",
    ]);
    // The same figure at the other corner, supply, load, capacitance and
    // sample count, then at the prediction's own
    let figures = simulated(&[
        "loop.gain_db,ff,2.2,1e-4,1e-10,,0,10",
        "loop.gain_db,ss,2.7,1e-4,1e-10,,0,10",
        "loop.gain_db,ss,2.2,1e-2,1e-10,,0,10",
        "loop.gain_db,ss,2.2,1e-4,0,,0,10",
        "loop.gain_db,ss,2.2,0.0001,0.0000000001,,0,97",
        "dc.vout,tt,2.5,0,0,,0,1.2",
        "dc.vout,tt,2.5,0,0,,100,0.02",
        "dc.vout,tt,2.5,0,0,,30,0.0062",
    ]);
    let comparisons = predictions::compare(&listed, &figures);
    assert_eq!(verdict(&comparisons, "gain"), &Verdict::Within(97.0));

    // Sigma over the mean of 0.0062 is a 3 sigma spread of 1.86 %.
    match verdict(&comparisons, "spread") {
        Verdict::Within(value) => assert!((value - 1.86).abs() < 1e-9, "{value}"),
        other                  => panic!("{other:?}"),
    }
}

#[test]
fn a_missing_figure_is_listed_and_fails_the_command() {
    let folder = scratch("missing");
    let (listed, figures, pending) = (folder.join("predictions.csv"), folder.join("simulated.csv"), folder.join("pending"));
    fs::write(&listed, format!("{PREDICTION_COLUMNS}\nvout_tt,1.2,V,dc.vout,tt,2.5,0,0,0\nundershoot,20,mV,step.undershoot_mv,tt,2.2,1e-2,0,0\n")).expect("predictions");
    fs::write(&figures, format!("{SIMULATED_COLUMNS}\ndc.vout,tt,2.5,0,0,,0,1.21\n")).expect("simulated");
    fs::copy(path("signoff/pending"), &pending).expect("pending");

    let run = Command::new(env!("CARGO_BIN_EXE_kaldo"))
        .args(["predictions", "compare"])
        .arg(&listed)
        .arg(&figures)
        .arg("--pending")
        .arg(&pending)
        .output()
        .expect("kaldo runs");
    let (stdout, stderr) = (String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    assert!(!run.status.success(), "{stdout}");
    assert!(stderr.contains("undershoot") && stderr.contains("no single simulated figure"), "{stderr}");
    assert!(stdout.lines().any(|line| line.starts_with("undershoot") && line.ends_with("not simulated")), "{stdout}");
    assert!(stdout.lines().any(|line| line.starts_with("vout_tt") && line.ends_with("within 25 %")), "{stdout}");

    let written = fs::read_to_string(&pending).expect("pending");
    assert!(
        written.contains("kaldo:prediction:undershoot  predicted 20 mV at tt, 2.2 V, 10 mA, 0 pF added; not simulated: signoff printed no step.undershoot_mv there\n"),
        "{written}"
    );
    assert!(!written.contains("kaldo:prediction:vout_tt"), "{written}");
}

#[test]
fn several_values_at_one_condition_are_not_compared() {
    let listed = predicted(&["startup_time,8.4,us,startup.settle_us,ss,2.2,1e-2,1e-10,0"]);
    let figures = simulated(&[
        "startup.settle_us,ss,2.2,1e-2,1e-10,ramp=1e-06,0,8.0",
        "startup.settle_us,ss,2.2,1e-2,1e-10,ramp=1e-05,0,20.0",
    ]);
    let comparisons = predictions::compare(&listed, &figures);
    assert_eq!(verdict(&comparisons, "startup_time"), &Verdict::Several(vec!["ramp=1e-06".to_string(), "ramp=1e-05".to_string()]));
    let reversed: Vec<_> = figures.into_iter().rev().collect();
    let comparisons = predictions::compare(&listed, &reversed);
    assert_eq!(verdict(&comparisons, "startup_time"), &Verdict::Several(vec!["ramp=1e-05".to_string(), "ramp=1e-06".to_string()]));
}

// ============================================================================
// Garbled and missing files
// ============================================================================

/// The error of a file with one line replaced, which must name that line
fn garbled(parse: fn(&str, &str) -> Option<String>, columns: &str, good: &str, bad: &str) -> String {
    let text = format!("# test\n{columns}\n{good}\n{bad}\n");
    let message = parse("file.csv", &text).unwrap_or_else(|| panic!("{bad:?} must fail"));
    assert!(message.contains("file.csv, line 4") && message.contains(bad), "{message}");
    message
}

fn prediction_error(path: &str, text: &str) -> Option<String> {
    predictions::parse_predictions(path, text).err().map(|error| error.to_string())
}

fn simulated_error(path: &str, text: &str) -> Option<String> {
    predictions::parse_simulated(path, text).err().map(|error| error.to_string())
}

#[test]
fn a_garbled_predictions_file_fails_naming_the_line() {
    let good = "vout_tt,1.2,V,dc.vout,tt,2.5,0,0,0";
    for bad in [
        "vout_ss,one,V,dc.vout,ss,2.2,0,0,0",
        "vout_ss,nan,V,dc.vout,ss,2.2,0,0,0",
        "vout_ss,1.2,V,dc.vout,ss,2.2,0,0",
        "vout_ss,1.2,V,dc.vout,ss,2.2,0,0,0,0",
        "vout_ss,1.2,V,vout,ss,2.2,0,0,0",
        "vout_ss,1.2,V,dc.vout,ss,-2.2,0,0,0",
        "vout_ss,1.2,V,dc.vout,ss,2.2,-1e-3,0,0",
        "vout_ss,1.2,V,dc.vout,ss,2.2,0,0,-1",
        "vout_ss,1.2,,dc.vout,ss,2.2,0,0,0",
        "Vout SS,1.2,V,dc.vout,ss,2.2,0,0,0",
        "vout_tt,1.2,V,dc.vout,tt,2.5,0,0,0",
        "",
        "# a comment among the rows",
    ] {
        garbled(prediction_error, PREDICTION_COLUMNS, good, bad);
    }
    let header = prediction_error("file.csv", "key,value\nvout_tt,1.2\n").expect("wrong columns");
    assert!(header.contains("line 1"), "{header}");
    let empty = prediction_error("file.csv", &format!("{PREDICTION_COLUMNS}\n")).expect("no predictions");
    assert!(empty.contains("no predictions"), "{empty}");
    assert!(prediction_error("file.csv", "# only comments\n").expect("no column line").contains("no column line"));
}

#[test]
fn a_garbled_simulated_file_fails_naming_the_line() {
    let good = "dc.vout,tt,2.5,0,0,,0,1.2";
    for bad in [
        "dc.vout,ss,2.2,0,0,,0,",
        "dc.vout,ss,2.2,0,0,,0,1.2.3",
        "dc.vout,ss,2.2,0,0,,0,inf",
        "dc.vout,ss,2.2,0,0,ramp,0,1.2",
        "dc.vout,ss,2.2,0,0,,x,1.2",
        "dc.vout;ss;2.2;0;0;;0;1.2",
        "dc.vout,tt,2.5,0,0,,0,1.3",
        "dc.vout,tt,2.5,0,0,,0,1.2,1.3",
    ] {
        garbled(simulated_error, SIMULATED_COLUMNS, good, bad);
    }
}

#[test]
fn missing_input_files_fail() {
    let folder = scratch("absent");
    let none = folder.join("none.csv");
    assert!(predictions::read_predictions(&none).expect_err("missing").to_string().contains("none.csv"));
    assert!(predictions::read_simulated(&none).expect_err("missing").to_string().contains("none.csv"));
    let error = predictions::check(&none, &none, &folder.join("pending")).expect_err("missing");
    assert!(error.to_string().contains("none.csv"), "{error}");
}

// ============================================================================
// Pending
// ============================================================================

#[test]
fn the_pending_rewrite_keeps_the_rest_of_the_file() {
    let text = fs::read_to_string(path("signoff/pending")).expect("pending");
    let title = "# Sizer predictions not within 25 % of ngspice on the schematic\n";
    let rule = format!("# {}\n", "=".repeat(76));
    let start = text.find(&format!("{rule}{title}{rule}")).expect("the section");
    let body = start + 2 * rule.len() + title.len();
    let end = body + text[body..].find(&rule).expect("a later section");

    let listed = predicted(&[
        "loop_gain_0a,97.85,dB,loop.gain_db,ss,2.2,0,0,0",
        "vout_tt,1.2,V,dc.vout,tt,2.5,0,0,0",
        "phase_margin_100ua,71.14,deg,loop.pm_deg,ff,2.2,1e-4,1e-10,0",
    ]);
    let figures = simulated(&["loop.gain_db,ss,2.2,0,0,,0,60", "dc.vout,tt,2.5,0,0,,0,1.21"]);
    let comparisons = predictions::compare(&listed, &figures);
    let rewritten = predictions::rewrite_pending("pending", &text, &comparisons).expect("rewritten");
    assert_eq!(&rewritten[..body], &text[..body]);
    assert!(rewritten.ends_with(&text[end..]));
    let section = &rewritten[body..rewritten.len() - (text.len() - end)];
    assert_eq!(
        section,
        "\n\
         kaldo:prediction:loop_gain_0a        predicted 97.85 dB, ngspice 60 dB at ss, 2.2 V, 0 A, 0 pF added; more than 25 % apart\n\
         kaldo:prediction:phase_margin_100ua  predicted 71.14 deg at ff, 2.2 V, 100 uA, 100 pF added; not simulated: signoff printed no loop.pm_deg there\n\
         \n"
    );

    // Again on its own output, and with every prediction within
    assert_eq!(predictions::rewrite_pending("pending", &rewritten, &comparisons).expect("again"), rewritten);
    let within = predictions::compare(&listed[1..2], &figures);
    let emptied = predictions::rewrite_pending("pending", &rewritten, &within).expect("emptied");
    assert_eq!(emptied, format!("{}\n{}", &text[..body], &text[end..]));

    // At the end of the file
    let last = &text[..end];
    let rewritten = predictions::rewrite_pending("pending", last, &comparisons).expect("last section");
    assert!(rewritten.starts_with(&text[..body]) && rewritten.ends_with("not simulated: signoff printed no loop.pm_deg there\n"), "{rewritten}");
}

#[test]
fn a_pending_file_without_the_section_fails() {
    let text = fs::read_to_string(path("signoff/pending")).expect("pending");
    let comparisons = predictions::compare(&predicted(&["vout_tt,1.2,V,dc.vout,tt,2.5,0,0,0"]), &[]);
    let retitled = text.replace("# Sizer predictions not within", "# Sizer predictions, not within");
    assert_ne!(retitled, text);
    let error = predictions::rewrite_pending("pending", &retitled, &comparisons).expect_err("no section");
    assert!(error.to_string().contains("no section"), "{error}");
    let section = &text[text.find("# ====").expect("rule")..];
    let twice = format!("{text}\n{section}");
    assert!(predictions::rewrite_pending("pending", &twice, &comparisons).is_err());
}

// ============================================================================
// Runs and signoff output
// ============================================================================

fn at(corner: &str, vdd: f64, iload: f64, cload: f64) -> Condition {
    Condition { corner: corner.to_string(), vdd, iload, cload }
}

#[test]
fn runs_take_the_most_samples_asked_in_either_order() {
    let nominal = "vout_tt,1.2,V,dc.vout,tt,2.5,0,0,0";
    let sampled = "vout_spread,1.9,%,dc.vout,tt,2.5,0,0,30";
    let other = "quiescent_current,42,uA,dc.iq_ua,ff,2.7,0,0,0";
    for lines in [[nominal, sampled, other], [sampled, nominal, other]] {
        let runs = predictions::runs(&predicted(&lines));
        assert_eq!(
            runs,
            [
                Run { name: "01-dc-tt".to_string(), bench: "dc".to_string(), at: at("tt", 2.5, 0.0, 0.0), samples: 30 },
                Run { name: "02-dc-ff".to_string(), bench: "dc".to_string(), at: at("ff", 2.7, 0.0, 0.0), samples: 0 },
            ]
        );
        let text = predictions::runs_file(&runs);
        assert_eq!(text, "01-dc-tt dc tt 30 --at vdd=2.5 --at iload=0 --at cload=0\n02-dc-ff dc ff 0 --at vdd=2.7 --at iload=0 --at cload=0\n");
        assert_eq!(predictions::parse_runs("runs.txt", &text).expect("runs"), runs);
    }
    let loaded = predictions::runs(&predicted(&["ugf_10ma,58786,Hz,loop.ugf_hz,ss,2.2,1e-2,1e-10,0"]));
    assert_eq!(predictions::runs_file(&loaded), "01-loop-ss loop ss 0 --at vdd=2.2 --at iload=1e-2 --at cload=1e-10\n");
    for bad in ["01-dc-tt dc tt 30 --at vdd=2.5 --at iload=0", "01-dc-tt dc tt 30 --at vdd=2.5 --at cload=0 --at iload=0", "01/dc dc tt 0 --at vdd=2.5 --at iload=0 --at cload=0"] {
        let error = predictions::parse_runs("runs.txt", bad).expect_err(bad).to_string();
        assert!(error.contains("line 1"), "{error}");
    }
}

/// A folder with runs.txt and the saved outputs of signoff sim under the
/// runs' names. The outputs were printed by signoff sim on a stand-in of
/// ldo12 of two rppd resistors, with benches that use {vdd}, {iload} and
/// {cload}: dc under the locked limits, and loop, startup with a ramp that
/// its row sweeps, and psrr whose measure fails under rows of their own.
fn saved_runs(test: &str, runs: &[(&str, &str)]) -> PathBuf {
    let folder = scratch(test);
    let mut list = String::new();
    for (line, fixture) in runs {
        let name = line.split(' ').next().expect("name");
        fs::copy(path(&format!("tests/fixtures/predictions/{fixture}")), folder.join(format!("{name}.out"))).expect("fixture");
        list.push_str(&format!("{line}\n"));
    }
    fs::write(folder.join("runs.txt"), list).expect("runs");
    folder.join("runs.txt")
}

#[test]
fn collect_reads_saved_signoff_output() {
    let runs = saved_runs(
        "collect",
        &[
            ("10-dc-tt dc tt 30 --at vdd=2.5 --at iload=0 --at cload=0", "dc_tt_30_samples.out"),
            ("05-loop-ss loop ss 0 --at vdd=2.2 --at iload=1e-4 --at cload=1e-10", "loop_ss_100pf.out"),
            ("13-startup-ss startup ss 0 --at vdd=2.2 --at iload=1e-2 --at cload=1e-10", "startup_ss_two_ramps.out"),
            ("15-psrr-ff psrr ff 0 --at vdd=2.7 --at iload=0 --at cload=0", "psrr_ff_failed.out"),
            ("16-load-ss load ss 0 --at vdd=2.2 --at iload=1e-2 --at cload=0", "load_ss_not_measured.out"),
        ],
    );
    let collected = predictions::collect(&runs, &path("signoff/ldo12.toml")).expect("collected");
    let written = predictions::simulated_file("simulated.csv", &collected.figures);
    let figures = predictions::parse_simulated("simulated.csv", &written).expect("read back");
    assert_eq!(figures, collected.figures);
    let rows: Vec<String> = written.lines().skip_while(|line| line.starts_with('#')).map(str::to_string).collect();
    assert_eq!(
        rows,
        [
            SIMULATED_COLUMNS,
            "dc.vout,tt,2.5,0,0,,0,1.3026",
            "dc.iq_ua,tt,2.5,0,0,,0,10.384",
            "dc.vout,tt,2.5,0,0,,30,0.01292747",
            "loop.gain_db,ss,2.2,1e-4,1e-10,,0,50.812",
            "loop.ugf_hz,ss,2.2,1e-4,1e-10,,0,108120",
            "loop.pm_deg,ss,2.2,1e-4,1e-10,,0,61.081",
            "startup.settle_us,ss,2.2,1e-2,1e-10,ramp=1e-06,0,-1.4762",
            "startup.settle_us,ss,2.2,1e-2,1e-10,ramp=1e-05,0,7.5238",
            "load.reg_mv_per_ma,ss,2.2,1e-2,0,,0,0.024524",
        ]
    );
    assert_eq!(collected.notes.len(), 2, "{:?}", collected.notes);
    assert!(collected.notes[0].starts_with("psrr at ff, 2.7 V, 0 A, 0 pF added: the measure nothing found nothing"), "{}", collected.notes[0]);
    assert!(collected.notes[1].starts_with("row load_regulation at ss, 2.2 V, 10 mA, 0 pF added: not measured: "), "{}", collected.notes[1]);

    let listed = predicted(&[
        "vout_spread,1.894,%,dc.vout,tt,2.5,0,0,30",
        "ugf_100ua,93072,Hz,loop.ugf_hz,ss,2.2,1e-4,1e-10,0",
        "startup_time,8.371,us,startup.settle_us,ss,2.2,1e-2,1e-10,0",
        "psrr_1mhz,-2.608,dB,psrr.psrr_1meg_db,ff,2.7,0,0,0",
    ]);
    let comparisons = predictions::compare(&listed, &figures);
    assert!(matches!(verdict(&comparisons, "vout_spread"), Verdict::Apart(value) if (value - 3.878241).abs() < 1e-6));
    assert!(matches!(verdict(&comparisons, "ugf_100ua"), Verdict::Within(value) if *value == 108120.0));
    assert!(matches!(verdict(&comparisons, "startup_time"), Verdict::Several(_)));
    assert_eq!(verdict(&comparisons, "psrr_1mhz"), &Verdict::NotSimulated);
}

/// A change to a saved output
type Edit = fn(&str) -> String;

/// The error of collecting one run whose output is the fixture with an edit
fn collect_error(test: &str, line: &str, fixture: &str, edit: Edit) -> String {
    let runs = saved_runs(test, &[(line, fixture)]);
    let output = runs.with_file_name(format!("{}.out", line.split(' ').next().expect("name")));
    let text = fs::read_to_string(&output).expect("copied fixture");
    fs::write(&output, edit(&text)).expect("edited output");
    predictions::collect(&runs, &path("signoff/ldo12.toml")).expect_err(test).to_string()
}

#[test]
fn collect_stops_on_what_it_cannot_read() {
    let dc = "10-dc-tt dc tt 30 --at vdd=2.5 --at iload=0 --at cload=0";
    let fixture = "dc_tt_30_samples.out";
    let unchanged: Edit = |text| text.to_string();

    let stopped = collect_error("stopped", "14-step-tt step tt 0 --at vdd=2.2 --at iload=1e-2 --at cload=0", "step_tt_no_bench.out", unchanged);
    assert!(stopped.contains("line 1") && stopped.contains("signoff stopped: there is no bench step"), "{stopped}");

    let cases: [(&str, Edit, &str); 9] = [
        ("unknown_line", |text: &str| text.replacen("row vout,", "Traceback (most recent call last):\nrow vout,", 1), "line 3"),
        ("garbled_figure", |text: &str| text.replacen("vout=1.3026", "vout=1.30x26", 1), "line 1"),
        ("not_a_number", |text: &str| text.replacen("iq_ua=10.384", "iq_ua=nan", 1), "line 1"),
        ("garbled_spread", |text: &str| text.replacen("(sigma 0.0169)", "(sigma 0.0169", 1), "line 2"),
        ("other_corner", |text: &str| text.replacen("dc tt cload", "dc ss cload", 1), "line 1"),
        ("other_supply", |text: &str| text.replacen("vdd=2.5:", "vdd=2.7:", 1), "line 1"),
        ("no_cload", |text: &str| text.replacen("dc tt cload=0.0 ", "dc tt ", 1), "line 1"),
        ("garbled_row", |text: &str| text.replacen("sigma/mean of 30 samples", "sigma/mean over 30 samples", 1), "line 5"),
        ("after_closing", |text: &str| format!("{text}dc tt cload=0.0 iload=0.0 vdd=2.5: vout=1.3\n"), "line 7"),
    ];
    for (test, edit, line) in cases {
        let message = collect_error(test, dc, fixture, edit);
        assert!(message.contains(&format!("{test}/10-dc-tt.out, {line}:")), "{test}: {message}");
    }

    let unclosed = collect_error("unclosed", dc, fixture, |text| text.lines().take(5).map(|line| format!("{line}\n")).collect());
    assert!(unclosed.contains("closing line"), "{unclosed}");
    let empty = collect_error("empty", dc, fixture, |_| String::new());
    assert!(empty.contains("closing line"), "{empty}");

    let runs = saved_runs("absent_output", &[(dc, fixture)]);
    fs::write(&runs, format!("{dc}\n11-dc-ff dc ff 0 --at vdd=2.7 --at iload=0 --at cload=0\n")).expect("runs");
    let absent = predictions::collect(&runs, &path("signoff/ldo12.toml")).expect_err("no output").to_string();
    assert!(absent.contains("11-dc-ff.out"), "{absent}");
}

// ============================================================================
// The sizer's predictions file
// ============================================================================

#[test]
fn the_sizer_writes_each_prediction_with_its_condition() {
    let spec = DesignSpec::load(&path("designs/ldo12.spec.toml")).expect("design targets");
    let limits = Limits::load(&path("signoff/ldo12.limits.toml")).expect("limits");
    let tables = CornerTables::open(&Tables::open(&path("build/gmid"), &limits.corners), &limits).expect("tables built by make tables");
    let outcome = sizing::size(&spec, &limits, &tables, "designs/ldo12.spec.toml").expect("sizing runs");
    let text = predictions::predictions_file("predictions.csv", &outcome.figures);
    let listed = predictions::parse_predictions("predictions.csv", &text).expect("read back");
    let keys: Vec<&str> = listed.iter().map(|prediction| prediction.key.as_str()).collect();
    assert_eq!(
        keys,
        [
            "loop_gain_0a", "ugf_0a", "phase_margin_0a",
            "loop_gain_100ua", "ugf_100ua", "phase_margin_100ua",
            "loop_gain_10ma", "ugf_10ma", "phase_margin_10ma",
            "quiescent_current_tt", "quiescent_current",
            "vout_tt", "vout_ss", "vout_ff",
            "startup_time", "undershoot", "psrr_1mhz", "vout_spread", "load_regulation", "line_regulation",
        ]
    );

    // Each prediction's condition is the one its printed text names.
    for figure in outcome.figures.iter().filter(|figure| figure.check.is_some()) {
        let check = figure.check.as_ref().expect("check");
        let prediction = listed.iter().find(|prediction| prediction.key == check.key).expect("listed");
        assert_eq!(prediction.at, check.at);
        assert!((prediction.value - figure.value * check.scale).abs() <= 1e-12 * prediction.value.abs(), "{}", check.key);
        let corner = limits.corners.iter().find(|corner| corner.name == check.at.corner).expect("corner");
        if figure.condition.contains("pF added") {
            // The undershoot runs the step bench from zero up to the full load that its text names.
            let mut named = check.at.clone();
            if check.key == "undershoot" {
                assert_eq!(named.iload, 0.0, "undershoot starts from zero load");
                named.iload = 1e-2;
            }
            assert!(figure.condition.starts_with(&predictions::condition_text(&named, 0)), "{}: {}", check.key, figure.condition);
        } else {
            assert!(figure.condition.starts_with(&format!("{}, ", corner.name)), "{}: {}", check.key, figure.condition);
            assert_eq!((check.at.vdd, check.at.iload, check.at.cload), (corner.vdd, 0.0, 0.0), "{}", check.key);
        }
    }
    let ugf = listed.iter().find(|prediction| prediction.key == "ugf_10ma").expect("ugf");
    assert_eq!((ugf.unit.as_str(), ugf.figure.as_str()), ("Hz", "loop.ugf_hz"));
    let printed = outcome.figures.iter().find(|figure| figure.name == "UGF at 10 mA").expect("printed ugf");
    assert_eq!((printed.unit, ugf.value), ("kHz", printed.value * 1e3));
    let spread = listed.iter().find(|prediction| prediction.key == "vout_spread").expect("spread");
    assert_eq!((spread.samples, spread.unit.as_str(), spread.at.clone()), (30, "%", at("tt", 2.5, 0.0, 0.0)));
    assert_eq!(outcome.figures.iter().filter(|figure| figure.check.is_some()).count(), listed.len());
}
