// ----------------------------------------------------------------------------
// sizing.rs    Sizer limits, picks and inputs on the built tables
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use kaldo::gmid::Tables;
use kaldo::record::Record;
use kaldo::sizing::kit;
use kaldo::sizing::stages::{core_point, release_fraction_at, size_core, size_degeneration, unit_resistance, CornerTables};
use kaldo::sizing::{self, DesignSpec, Figure, Limits, SizingError};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

fn path(relative: &str) -> PathBuf {
    Path::new(ROOT).join(relative)
}

fn spec() -> DesignSpec {
    DesignSpec::load(&path("designs/ldo12.spec.toml")).expect("design targets")
}

fn limits() -> Limits {
    Limits::load(&path("signoff/ldo12.limits.toml")).expect("limits")
}

fn tables(limits: &Limits) -> CornerTables {
    CornerTables::open(&Tables::open(&path("build/gmid"), &limits.corners), limits).expect("tables built by make tables")
}

fn figure<'a>(figures: &'a [Figure], name: &str) -> &'a Figure {
    figures.iter().find(|figure| figure.name == name).unwrap_or_else(|| panic!("no figure {name}"))
}

// ============================================================================
// Limits just past the predictions
// ============================================================================

/// Runs the sizer with one limit moved and returns the target it stopped on
fn stop_with(edit: impl Fn(&mut Limits, &mut DesignSpec)) -> Option<String> {
    let (mut limits, mut spec) = (limits(), spec());
    edit(&mut limits, &mut spec);
    let tables = tables(&limits);
    let outcome = sizing::size(&spec, &limits, &tables, "designs/ldo12.spec.toml").expect("sizing runs");
    outcome.missed.map(|error| match error {
        SizingError::Target { target, .. } => target,
        other => panic!("expected a missed target, got {other}"),
    })
}

#[test]
fn each_binding_limit_just_past_its_prediction_stops_the_sizer() {
    let (limits, spec) = (limits(), spec());
    let outcome = sizing::size(&spec, &limits, &tables(&limits), "designs/ldo12.spec.toml").expect("sizing runs");
    assert!(outcome.missed.is_none(), "{:?}", outcome.missed);
    let value = |name: &str| figure(&outcome.figures, name).value;
    let (above, below) = (1.0 + 1e-6, 1.0 - 1e-6);

    let margin = ["phase margin at 0 A", "phase margin at 100 uA", "phase margin at 10 mA"]
        .iter()
        .map(|name| value(name))
        .fold(f64::INFINITY, f64::min);
    let least_margin = ["phase margin at 0 A", "phase margin at 100 uA", "phase margin at 10 mA"]
        .into_iter()
        .find(|name| value(name) == margin)
        .expect("least margin");
    assert_eq!(stop_with(|limits, _| limits.phase_margin = margin * above).as_deref(), Some(least_margin));
    assert_eq!(stop_with(|limits, _| limits.phase_margin = margin * below), None);

    let current = value("quiescent current, greatest");
    assert_eq!(stop_with(|limits, _| limits.quiescent = current * below).as_deref(), Some("quiescent current, greatest"));
    assert_eq!(stop_with(|limits, _| limits.quiescent = current * above), None);

    let start = value("start-up time, worst");
    assert_eq!(stop_with(|limits, _| limits.startup = start * below).as_deref(), Some("start-up time, worst"));
    assert_eq!(stop_with(|limits, _| limits.startup = start * above), None);

    let line = value("line regulation");
    assert_eq!(stop_with(|limits, _| limits.line = line * below).as_deref(), Some("line regulation"));
    assert_eq!(stop_with(|limits, _| limits.line = line * above), None);

    let load = value("load regulation");
    assert_eq!(stop_with(|limits, _| limits.load = load * below).as_deref(), Some("load regulation"));
    assert_eq!(stop_with(|limits, _| limits.load = load * above), None);

    // The VOUT window, from each side
    let outputs = ["VOUT, tt", "VOUT, ss", "VOUT, ff"].map(|name| (name, value(name)));
    let (lowest, highest) = (
        outputs.iter().min_by(|a, b| a.1.total_cmp(&b.1)).expect("corners"),
        outputs.iter().max_by(|a, b| a.1.total_cmp(&b.1)).expect("corners"),
    );
    assert_eq!(stop_with(|limits, _| limits.vout_low = lowest.1 * above).as_deref(), Some(lowest.0));
    assert_eq!(stop_with(|limits, _| limits.vout_high = highest.1 * below).as_deref(), Some(highest.0));
    assert_eq!(stop_with(|limits, _| { limits.vout_low = lowest.1 * below; limits.vout_high = highest.1 * above; }), None);

    // Derived requirements of the design targets
    let gain = value("EA DC gain at G");
    assert_eq!(stop_with(|_, spec| spec.budget.gain_db = gain * above).as_deref(), Some("EA DC gain at G"));
    assert_eq!(stop_with(|_, spec| spec.budget.gain_db = gain * below), None);
    let sensitivity = value("VREF line sensitivity");
    assert_eq!(stop_with(|_, spec| spec.budget.line = sensitivity * below * 1e-3).as_deref(), Some("VREF line sensitivity"));
    assert_eq!(stop_with(|_, spec| spec.budget.line = sensitivity * above * 1e-3), None);
}

#[test]
fn quiescent_limit_below_the_bandgap_names_target_and_best_value() {
    let limits = limits();
    let mut tight = limits.clone();
    tight.quiescent = 5.0;
    let outcome = sizing::size(&spec(), &tight, &tables(&limits), "designs/ldo12.spec.toml").expect("sizing runs");
    let message = outcome.missed.expect("must stop").to_string();
    assert!(message.contains("quiescent current") && message.contains("best value found is") && message.contains("uA"), "{message}");
}

#[test]
fn targets_that_no_size_can_reach_stop_with_their_name() {
    let limits = limits();
    let tables = tables(&limits);
    let run = |edit: &dyn Fn(&mut DesignSpec)| {
        let mut spec = spec();
        edit(&mut spec);
        sizing::size(&spec, &limits, &tables, "designs/ldo12.spec.toml").expect_err("must stop").to_string()
    };

    // No even R0 of 2 to 80 units carries 0.1 uA within 15 %.
    let message = run(&|spec| spec.reference.branch_current = 0.1e-6);
    assert!(message.contains("reference.branch_current") && message.contains("best value found"), "{message}");

    // A crossing at a millionth of the output pole needs more than 500 pF.
    let message = run(&|spec| spec.output.pole_share = 1e-6);
    assert!(message.contains("phase_margin") && message.contains("500 pF"), "{message}");

    // The generator draws N of 1 to 32.
    let message = run(&|spec| spec.reference.q1_units = 33);
    assert!(message.contains("32"), "{message}");
}

#[test]
fn stretch_and_own_figures_are_printed_unmet_without_stopping() {
    let (limits, spec) = (limits(), spec());
    let mut strict = limits.clone();
    strict.psrr = -200.0;
    strict.undershoot = 1e-3;
    let outcome = sizing::size(&spec, &strict, &tables(&limits), "designs/ldo12.spec.toml").expect("sizing runs");
    assert!(outcome.missed.is_none());
    assert!(outcome.unmet.iter().any(|name| name == "PSRR at 1 MHz, worst"), "{:?}", outcome.unmet);
    assert!(outcome.unmet.iter().any(|name| name == "undershoot, 0 to full load"), "{:?}", outcome.unmet);
}

// ============================================================================
// Bandgap degeneration, start-up and rest current
// ============================================================================

fn outcome_of(spec: &DesignSpec, limits: &Limits) -> sizing::Outcome {
    sizing::size(spec, limits, &tables(limits), "designs/ldo12.spec.toml").expect("sizing runs")
}

fn tail_fingers(outcome: &sizing::Outcome) -> u32 {
    Record::parse("record", &outcome.record).expect("record").sections["bandgap"].devices["amplifier_tail"].ng
}

#[test]
fn mirror_headroom_just_past_zero_stops_the_sizer() {
    let outcome = outcome_of(&spec(), &limits());
    let headroom = figure(&outcome.figures, "bandgap mirror headroom");
    assert!(headroom.condition.starts_with("ss, -40 C crossing, 2.2 V; no ss table at -40 C, so the ff table plus 0.12 V"), "{}", headroom.condition);
    let value = headroom.value;
    assert!(value > 0.0);
    assert_eq!(stop_with(|_, spec| spec.bandgap.slow_cold_margin += value * (1.0 + 1e-6)).as_deref(), Some("bandgap mirror headroom"));
    assert_eq!(stop_with(|_, spec| spec.bandgap.slow_cold_margin += value * (1.0 - 1e-6)), None);
}

#[test]
fn an_ss_table_at_the_coldest_temperature_takes_no_margin() {
    let (spec, mut limits) = (spec(), limits());
    let ss = limits.corners.iter().position(|corner| corner.name == "ss").expect("ss corner");
    limits.corners[ss].celsius = -40.0;
    let outcome = outcome_of(&spec, &limits);
    let headroom = figure(&outcome.figures, "bandgap mirror headroom");
    assert!(!headroom.condition.contains("table plus"), "{}", headroom.condition);

    // Without an ss corner there is no slow and cold crossing.
    let mut none = self::limits();
    none.corners.retain(|corner| corner.process != "ss");
    assert!(sizing::size(&spec, &none, &tables(&none), "designs/ldo12.spec.toml").is_err());
}

#[test]
fn bandgap_share_just_past_its_prediction_widens_the_tail() {
    let (spec, limits) = (spec(), limits());
    let outcome = outcome_of(&spec, &limits);
    let bandgap = ["bandgap start-up, tt", "bandgap start-up, ss", "bandgap start-up, ff"].map(|name| figure(&outcome.figures, name).value);
    let worst = bandgap.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    assert!(worst <= spec.bandgap.startup_share * 1e6);
    let fingers = tail_fingers(&outcome);

    let mut tight = spec.clone();
    tight.bandgap.startup_share = worst * 1e-6 * (1.0 - 1e-6);
    let widened = outcome_of(&tight, &limits);
    assert!(tail_fingers(&widened) > fingers, "{} fingers against {fingers}", tail_fingers(&widened));
    for name in ["bandgap start-up, tt", "bandgap start-up, ss", "bandgap start-up, ff"] {
        assert_eq!(figure(&widened.figures, name).met(), Some(true), "{name}");
    }

    let mut loose = spec.clone();
    loose.bandgap.startup_share = worst * 1e-6 * (1.0 + 1e-6);
    assert_eq!(tail_fingers(&outcome_of(&loose, &limits)), fingers);

    // The pull and VREF's settling take more than 1 us whatever the tail.
    let mut unreachable = spec.clone();
    unreachable.bandgap.startup_share = 1e-6;
    let message = sizing::size(&unreachable, &limits, &tables(&limits), "designs/ldo12.spec.toml").expect_err("must stop").to_string();
    assert!(message.contains("bandgap.startup_share") && message.contains("best value found"), "{message}");
}

#[test]
fn the_start_up_lets_go_earliest_when_hot() {
    let (spec, limits) = (spec(), limits());
    let tables = tables(&limits);
    let (core, _) = size_core(&spec, &tables, spec.reference.q1_units).expect("core");
    let fraction = |name: &str| {
        let index = tables.index(name).expect("corner");
        let corner = &tables.corners[index];
        let point = core_point(&tables.npn[index], core, unit_resistance(&spec, &corner.res, corner.celsius).expect("unit"), corner.celsius).expect("point");
        release_fraction_at(&tables.npn[index], core, &point, spec.bandgap.release_share, corner.celsius).expect("release")
    };
    let (hot, room, cold) = (fraction("ss"), fraction("tt"), fraction("ff"));
    assert!(hot < room && room < cold, "{hot} {room} {cold}");
    assert!(hot > 0.3 && hot < 0.45, "{hot}");
}

#[test]
fn degeneration_takes_the_count_nearest_its_drop() {
    let (spec, limits) = (spec(), limits());
    let tables = tables(&limits);
    let (core, _) = size_core(&spec, &tables, spec.reference.q1_units).expect("core");
    let typical = tables.index("tt").expect("tt");
    let room = core_point(&tables.npn[typical], core, unit_resistance(&spec, "typ", 27.0).expect("unit"), 27.0).expect("point");
    let per_unit = room.branch * kit::rppd_unit(kit::RPPD_SHEET_TYPICAL, 2e-6, 20e-6, 27.0);
    for (drop, units) in [(28.5 * per_unit * (1.0 - 1e-6), 28), (28.5 * per_unit * (1.0 + 1e-6), 29), (0.1 * per_unit, 1), (0.0, 0)] {
        let mut edited = spec.clone();
        edited.bandgap.degeneration_drop = drop;
        assert_eq!(size_degeneration(&edited, &room).units, units, "{drop}");
    }
}

#[test]
fn vout_sigma_budget_just_past_its_prediction_is_printed_unmet() {
    let (spec, limits) = (spec(), limits());
    let outcome = outcome_of(&spec, &limits);
    let total = figure(&outcome.figures, "VOUT sigma from mismatch").value;
    for (scale, unmet) in [(1.0 - 1e-6, true), (1.0 + 1e-6, false)] {
        let mut edited = spec.clone();
        edited.budget.vout_sigma = total * 1e-3 * scale;
        let result = outcome_of(&edited, &limits);
        assert!(result.missed.is_none());
        assert_eq!(result.unmet.iter().any(|name| name == "VOUT sigma from mismatch"), unmet, "{scale}");
    }

    // The rest term follows the rest current of the paths.
    let rest = figure(&outcome.figures, "  transient path rest").value;
    let mut doubled = spec.clone();
    doubled.transient.rest_current *= 2.0;
    let twice = figure(&outcome_of(&doubled, &limits).figures, "  transient path rest").value;
    assert!((twice / rest - 2.0).abs() < 0.1, "{rest} {twice}");
}

// ============================================================================
// Picks
// ============================================================================

#[test]
fn corner_order_does_not_change_the_record() {
    let (limits, spec) = (limits(), spec());
    let tables_forward = tables(&limits);
    let forward = sizing::size(&spec, &limits, &tables_forward, "designs/ldo12.spec.toml").expect("forward");
    let mut reversed = limits.clone();
    reversed.corners.reverse();
    let reversed_supplies = Limits { supplies: limits.supplies.iter().rev().cloned().collect(), ..reversed.clone() };
    let backward = sizing::size(&spec, &reversed_supplies, &tables(&reversed), "designs/ldo12.spec.toml").expect("reversed");
    if forward.record != backward.record {
        fs::write(scratch("order").join("forward.toml"), &forward.record).expect("forward");
        fs::write(scratch("order").join("backward.toml"), &backward.record).expect("backward");
    }
    assert_eq!(forward.record, backward.record);
    for one in &forward.figures {
        let other = figure(&backward.figures, &one.name);
        assert!((one.value - other.value).abs() <= 1e-9 * one.value.abs().max(1.0), "{} {} {}", one.name, one.value, other.value);
    }
}

// ============================================================================
// Bandgap core against ngspice
// ============================================================================

#[test]
fn core_ratio_and_branch_against_the_bandgap_core_runs() {
    // make study-ratio gives R1/R0 = 8.344 at N = 24; signoff's core bench
    // and the study give a branch of 2.014 uA at 27 C with 6 and 50 units.
    let (limits, spec) = (limits(), spec());
    let tables = tables(&limits);
    let (core, ratio) = size_core(&spec, &tables, 24).expect("core");
    assert!((ratio / 8.344 - 1.0).abs() < 0.01, "{ratio}");
    assert_eq!((core.r0, core.r1), (6, 50));
    let typical = tables.index("tt").expect("tt");
    let point = core_point(&tables.npn[typical], core, unit_resistance(&spec, "typ", 27.0).expect("unit"), 27.0).expect("point");
    assert!((point.branch / 2.014e-6 - 1.0).abs() < 0.002, "{}", point.branch);
}

// ============================================================================
// Inputs
// ============================================================================

fn scratch(test: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("sizing").join(test);
    fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

#[test]
fn missing_and_garbled_design_targets_fail() {
    let limits = path("signoff/ldo12.limits.toml");
    let built = path("build/gmid");
    let missing = sizing::run(&scratch("missing").join("none.toml"), &limits, &built).expect_err("missing");
    assert!(missing.to_string().contains("none.toml"), "{missing}");

    let text = fs::read_to_string(path("designs/ldo12.spec.toml")).expect("targets");
    let cases = [
        ("garbled", text.replace("[output]", "[output")),
        ("negative", text.replace("vref           = 0.6", "vref           = -0.6")),
        ("off_grid", text.replace("pass_l           = \"0.4u\"", "pass_l           = \"0.402u\"")),
        ("unknown", text.replace("[budget]", "[budget]\nnokit = 1")),
        ("short", text.replace("peak         = 1.32\n", "")),
    ];
    for (name, edited) in cases {
        assert_ne!(edited, text, "{name} edit found nothing");
        let file = scratch(name).join("ldo12.spec.toml");
        fs::write(&file, edited).expect("edited targets");
        assert!(matches!(sizing::run(&file, &limits, &built), Err(SizingError::Input { .. })), "{name}");
    }
}

#[test]
fn a_limits_file_without_a_row_fails() {
    let text = fs::read_to_string(path("signoff/ldo12.limits.toml")).expect("limits");
    let edited = text.replace("name   = \"phase_margin\"", "name   = \"nokit_margin\"");
    assert_ne!(edited, text);
    let file = scratch("limits").join("ldo12.limits.toml");
    fs::write(&file, edited).expect("edited limits");
    let error = sizing::run(&path("designs/ldo12.spec.toml"), &file, &path("build/gmid")).expect_err("no phase margin row");
    assert!(error.to_string().contains("phase_margin"), "{error}");
}

#[test]
fn missing_and_garbled_tables_fail() {
    let targets = path("designs/ldo12.spec.toml");
    let limits = path("signoff/ldo12.limits.toml");
    let empty = scratch("no_tables");
    assert!(matches!(sizing::run(&targets, &limits, &empty), Err(SizingError::Table(_))));

    // A copy of the built tables with one ss row cut short
    let copy = tables_with("garbled_tables", "sg13_hv_pmos", "ss", |text| {
        let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
        let last = lines.len() - 1;
        lines[last] = lines[last].rsplit_once(',').expect("fields").0.to_string();
        lines.join("\n") + "\n"
    });
    match sizing::run(&targets, &limits, &copy) {
        Err(SizingError::Table(error)) => assert!(error.to_string().contains("ss.csv"), "{error}"),
        other => panic!("expected a table error, got {other:?}"),
    }
}

#[test]
fn a_row_deleted_inside_a_curve_stops_the_sizer() {
    let targets = path("designs/ldo12.spec.toml");
    let limits = path("signoff/ldo12.limits.toml");
    let copy = tables_with("deleted_row", "sg13_hv_pmos", "tt", |text| {
        assert!(text.lines().any(|line| line.starts_with("1,1,0.58,")), "the built table holds the row");
        text.lines().filter(|line| !line.starts_with("1,1,0.58,")).map(|line| format!("{line}\n")).collect()
    });
    match sizing::run(&targets, &limits, &copy) {
        Err(SizingError::Table(error)) => {
            let message = error.to_string();
            assert!(message.contains("deleted_row/sg13_hv_pmos/tt.csv"), "{message}");
            assert!(message.contains("curve l 1 um, vds 1 V steps from vgs 0.57 V to 0.59 V"), "{message}");
        }
        other => panic!("expected a table error, got {other:?}"),
    }
}

/// A copy of the built tables with `edit` applied to one of them
fn tables_with(test: &str, edited: &str, edited_corner: &str, edit: impl Fn(&str) -> String) -> PathBuf {
    let copy = scratch(test);
    for device in ["sg13_hv_pmos", "sg13_hv_nmos", "npn13G2", "sg13_lv_nmos", "sg13_lv_pmos"] {
        fs::create_dir_all(copy.join(device)).expect("device folder");
        for corner in ["tt", "ss", "ff"] {
            let text = fs::read_to_string(path(&format!("build/gmid/{device}/{corner}.csv"))).expect("built table");
            let text = if device == edited && corner == edited_corner { edit(&text) } else { text };
            fs::write(copy.join(device).join(format!("{corner}.csv")), text).expect("table copy");
        }
    }
    copy
}
