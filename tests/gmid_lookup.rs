// ----------------------------------------------------------------------------
// gmid_lookup.rs    Table reader and lookups on the committed small tables
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use uom::si::electric_current::ampere;
use uom::si::electric_potential::volt;
use uom::si::f64::{ElectricCurrent, ElectricPotential, Length, ThermodynamicTemperature};
use uom::si::length::micrometer;
use uom::si::thermodynamic_temperature::degree_celsius;

use kaldo::gmid::lookup::{in_microamperes_per_micrometre, in_per_volt, in_volts_per_kelvin, per_volt};
use kaldo::gmid::table::MosRow;
use kaldo::gmid::{Device, MosTable, NpnTable, TableError, Tables};
use kaldo::limits;

const CASES:  &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/gmid");
const LIMITS: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/ldo12.limits.toml");

fn tables() -> Tables {
    Tables::open(Path::new(CASES), &limits::corners(Path::new(LIMITS)).expect("limits"))
}

fn microns(value: f64) -> Length {
    Length::new::<micrometer>(value)
}

fn volts(value: f64) -> ElectricPotential {
    ElectricPotential::new::<volt>(value)
}

fn case(device: &str) -> PathBuf {
    Path::new(CASES).join(device).join("tt.csv")
}

/// A copy of a case table with `edit` applied to its text
fn edited(test: &str, device: &str, edit: impl Fn(&str) -> String) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("gmid_lookup").join(test).join(device);
    fs::create_dir_all(&folder).expect("case folder");
    let path = folder.join("tt.csv");
    let text = fs::read_to_string(case(device)).expect("case table");
    fs::write(&path, edit(&text)).expect("edited table");
    path
}

/// Replaces the numbered line (from 1) of a text
fn with_line(text: &str, number: usize, line: &str) -> String {
    let mut lines: Vec<&str> = text.lines().collect();
    lines[number - 1] = line;
    lines.join("\n") + "\n"
}

/// Replaces one comma-separated field of a row
fn with_field(line: &str, index: usize, value: &str) -> String {
    let mut fields: Vec<&str> = line.split(',').collect();
    fields[index] = value;
    fields.join(",")
}

fn line_of(text: &str, prefix: &str) -> usize {
    text.lines().position(|line| line.starts_with(prefix)).expect("row in the case table") + 1
}

fn curve_rows(table: &MosTable, length: f64, vds: f64) -> Vec<MosRow> {
    let length_index = table.lengths.iter().position(|value| *value == length).expect("grid length");
    let vds_index = table.vds.iter().position(|value| *value == vds).expect("grid VDS");
    table.curve(length_index, vds_index).to_vec()
}

// ============================================================================
// Reading and grid points
// ============================================================================

#[test]
fn every_case_table_reads() {
    let tables = tables();
    for device in Device::ALL {
        let table = tables.mos(device.name(), "tt").expect("case table reads");
        assert_eq!(table.lengths.len(), 2, "{}", device.name());
        assert_eq!(table.vds.len(), 2, "{}", device.name());
    }
    let npn = tables.npn("tt").expect("npn case table reads");
    assert_eq!((npn.temperatures.len(), npn.currents.len()), (4, 5));
}

#[test]
fn grid_point_returns_its_row() {
    let table = tables().mos("sg13_lv_nmos", "tt").expect("table");
    let row = curve_rows(&table, 1.0, 0.9).into_iter().find(|row| row.vgs == 0.8).expect("row at 0.8 V");
    let point = table.at_gm_id(microns(1.0), per_volt(row.gm_id), volts(0.9)).expect("grid point");
    assert!((point.vgs.get::<volt>() - 0.8).abs() < 1e-9);
    let id_per_width = in_microamperes_per_micrometre(point.id_per_width);
    assert!((id_per_width / row.id_per_width - 1.0).abs() < 1e-9, "{id_per_width} against {}", row.id_per_width);
}

#[test]
fn length_interpolates_in_its_logarithm_and_vds_linearly() {
    let table = tables().mos("sg13_hv_pmos", "tt").expect("table");
    let at = |length: f64, vds: f64| {
        curve_rows(&table, length, vds).into_iter().find(|row| row.vgs == 1.5).expect("row at 1.5 V").id_per_width
    };
    let middle = (0.4f64 * 2.0).sqrt();
    let point = table.at_vgs(microns(middle), volts(1.5), volts(0.3)).expect("between lengths");
    let expected = (at(0.4, 0.3) * at(2.0, 0.3)).sqrt();
    assert!((in_microamperes_per_micrometre(point.id_per_width) / expected - 1.0).abs() < 1e-9);

    let point = table.at_vgs(microns(2.0), volts(1.5), volts(0.9)).expect("between VDS");
    let expected = (at(2.0, 0.3) * at(2.0, 1.5)).sqrt();
    assert!((in_microamperes_per_micrometre(point.id_per_width) / expected - 1.0).abs() < 1e-9);
}

#[test]
fn current_density_inverts_the_vgs_lookup() {
    let table = tables().mos("sg13_hv_pmos", "tt").expect("table");
    let forward = table.at_vgs(microns(1.0), volts(0.85), volts(0.9)).expect("forward");
    let back = table.at_current_density(microns(1.0), forward.id_per_width, volts(0.9)).expect("inverse");
    assert!((back.vgs.get::<volt>() - 0.85).abs() < 1e-6, "{:?}", back.vgs);

    // Past the densities the bracketing curves hold
    let dense = forward.id_per_width * 1e6;
    assert!(matches!(table.at_current_density(microns(1.0), dense, volts(0.9)), Err(TableError::OutOfRange { .. })));
    let sparse = forward.id_per_width * 1e-9;
    assert!(matches!(table.at_current_density(microns(1.0), sparse, volts(0.9)), Err(TableError::OutOfRange { .. })));
}

// ============================================================================
// Refusals
// ============================================================================

#[test]
fn row_out_of_order_is_refused_with_its_line() {
    let text = fs::read_to_string(case("sg13_lv_nmos")).expect("case");
    let first = line_of(&text, "1,0.3,0.6,");
    let lines: Vec<&str> = text.lines().collect();
    let swapped = with_line(&with_line(&text, first, lines[first]), first + 1, lines[first - 1]);
    let path = edited("out_of_order", "sg13_lv_nmos", |_| swapped.clone());
    match MosTable::read(&path, Device::LvNmos, "tt") {
        Err(TableError::OutOfOrder { line, path: named, .. }) => {
            assert_eq!(line, first + 1);
            assert!(named.ends_with("out_of_order/sg13_lv_nmos/tt.csv"));
        }
        other => panic!("expected a row out of order, got {other:?}"),
    }
}

#[test]
fn row_deleted_inside_a_curve_is_refused_with_its_curve_and_vgs() {
    let text = fs::read_to_string(case("sg13_hv_pmos")).expect("case");
    let deleted = line_of(&text, "2,1.5,0.6,");
    let cut: String = text.lines().filter(|line| !line.starts_with("2,1.5,0.6,")).map(|line| format!("{line}\n")).collect();
    let path = edited("deleted_row", "sg13_hv_pmos", |_| cut.clone());
    match MosTable::read(&path, Device::HvPmos, "tt") {
        Err(error @ TableError::Step { .. }) => {
            let TableError::Step { line, .. } = &error else { unreachable!() };
            assert_eq!(*line, deleted);
            let message = error.to_string();
            assert!(message.contains("deleted_row/sg13_hv_pmos/tt.csv"), "{message}");
            assert!(message.contains("l 2 um, vds 1.5 V"), "{message}");
            assert!(message.contains("vgs 0.5 V to 0.7 V"), "{message}");
            assert!(message.contains("step is 0.1 V"), "{message}");
        }
        other => panic!("expected a step refusal, got {other:?}"),
    }

    // The row before the top of the first curve
    let top = line_of(&text, "0.4,0.3,2.7,");
    let cut: String = text.lines().filter(|line| !line.starts_with("0.4,0.3,2.6,")).map(|line| format!("{line}\n")).collect();
    let path = edited("deleted_below_top", "sg13_hv_pmos", |_| cut.clone());
    match MosTable::read(&path, Device::HvPmos, "tt") {
        Err(TableError::Step { line, message, .. }) => {
            assert_eq!(line, top - 1);
            assert!(message.contains("l 0.4 um, vds 0.3 V steps from vgs 2.5 V to 2.7 V"), "{message}");
        }
        other => panic!("expected a step refusal, got {other:?}"),
    }
}

#[test]
fn row_added_inside_a_curve_is_refused() {
    let text = fs::read_to_string(case("sg13_hv_pmos")).expect("case");
    let row = line_of(&text, "2,1.5,0.6,");
    let original = text.lines().nth(row - 1).expect("row").to_string();

    // Duplicated row
    let doubled = text.replacen(&format!("{original}\n"), &format!("{original}\n{original}\n"), 1);
    let path = edited("duplicated_row", "sg13_hv_pmos", |_| doubled.clone());
    assert!(matches!(MosTable::read(&path, Device::HvPmos, "tt"), Err(TableError::OutOfOrder { line, .. }) if line == row + 1));

    // A row between two grid steps
    let halfway = with_field(&original, 2, "0.65");
    let added = text.replacen(&format!("{original}\n"), &format!("{original}\n{halfway}\n"), 1);
    let path = edited("added_row", "sg13_hv_pmos", |_| added.clone());
    match MosTable::read(&path, Device::HvPmos, "tt") {
        Err(TableError::Step { line, message, .. }) => {
            assert_eq!(line, row + 1);
            assert!(message.contains("vgs 0.6 V to 0.65 V"), "{message}");
        }
        other => panic!("expected a step refusal, got {other:?}"),
    }
}

#[test]
fn intact_tables_read_with_their_own_step() {
    for (device, step) in [(Device::HvPmos, 0.1), (Device::LvNmos, 0.05)] {
        let table = MosTable::read(&case(device.name()), device, "tt").expect("intact table");
        for curve in &table.curves {
            assert!(curve.windows(2).all(|pair| (pair[1].vgs - pair[0].vgs - step).abs() < 1e-9), "{}", device.name());
        }
    }
}

#[test]
fn npn_rows_out_of_order_are_refused() {
    let text = fs::read_to_string(case("npn13G2")).expect("case");
    let row = line_of(&text, "15,1.000000e-8");
    let lines: Vec<&str> = text.lines().collect();
    let swapped = with_line(&with_line(&text, row, lines[row - 2]), row - 1, lines[row - 1]);
    let path = edited("npn_out_of_order", "npn13G2", |_| swapped.clone());
    assert!(matches!(NpnTable::read(&path, "tt"), Err(TableError::OutOfOrder { line, .. }) if line == row));
}

#[test]
fn gm_id_bump_is_refused_where_asked_and_read_elsewhere() {
    let table = tables().mos("sg13_lv_nmos", "tt").expect("table");
    let rows = curve_rows(&table, 1.0, 0.9);
    let before = rows.iter().find(|row| row.vgs == 0.6).expect("row at 0.6 V").clone();
    let text = fs::read_to_string(case("sg13_lv_nmos")).expect("case");
    let line = line_of(&text, "1,0.9,0.7,");
    let raised = before.gm_id * 1.05;
    let new_line = with_field(text.lines().nth(line - 1).expect("line"), 4, &format!("{raised:.6e}"));
    let path = edited("bump", "sg13_lv_nmos", |text| with_line(text, line, &new_line));
    let table = MosTable::read(&path, Device::LvNmos, "tt").expect("a bump still reads");

    // Level inside the bump
    match table.at_gm_id(microns(1.0), per_volt(before.gm_id * 0.99), volts(0.9)) {
        Err(TableError::NotMonotonic { line: named, .. }) => assert_eq!(named, line),
        other => panic!("expected a refusal at line {line}, got {other:?}"),
    }

    // Level above the bump
    let peak = rows.iter().map(|row| row.gm_id).fold(0.0, f64::max);
    assert!(raised < peak * 0.9);
    assert!(table.at_gm_id(microns(1.0), per_volt(peak * 0.9), volts(0.9)).is_ok());
}

#[test]
fn points_just_outside_the_table_are_refused() {
    let table = tables().mos("sg13_lv_nmos", "tt").expect("table");
    let gm_id = per_volt(10.0);
    assert!(table.at_gm_id(microns(0.13), gm_id, volts(0.3)).is_ok());
    assert!(table.at_gm_id(microns(1.0), gm_id, volts(0.9)).is_ok());
    for (length, vds) in [(0.1299, 0.3), (1.0001, 0.3), (0.5, 0.2999), (0.5, 0.9001)] {
        match table.at_gm_id(microns(length), gm_id, volts(vds)) {
            Err(TableError::OutOfRange { .. }) => {}
            other => panic!("l {length} um, vds {vds} V: expected out of range, got {other:?}"),
        }
    }

    // Just above each curve's greatest gm/ID, and below its least
    let rows = curve_rows(&table, 1.0, 0.9);
    let peak = rows.iter().map(|row| row.gm_id).fold(0.0, f64::max);
    let least = rows.last().expect("rows").gm_id;
    assert!(table.at_gm_id(microns(1.0), per_volt(peak), volts(0.9)).is_ok());
    assert!(matches!(table.at_gm_id(microns(1.0), per_volt(peak * 1.0001), volts(0.9)), Err(TableError::OutOfRange { .. })));
    assert!(table.at_gm_id(microns(1.0), per_volt(least), volts(0.9)).is_ok());
    assert!(matches!(table.at_gm_id(microns(1.0), per_volt(least * 0.9999), volts(0.9)), Err(TableError::OutOfRange { .. })));
    assert!(matches!(table.at_vgs(microns(1.0), volts(1.2001), volts(0.9)), Err(TableError::OutOfRange { .. })));

    // npn13G2 current and temperature
    let npn = tables().npn("tt").expect("npn");
    let at = |amperes: f64, celsius: f64| {
        npn.at(ElectricCurrent::new::<ampere>(amperes), ThermodynamicTemperature::new::<degree_celsius>(celsius))
    };
    assert!(at(1e-8, -40.0).is_ok() && at(1e-6, 125.0).is_ok());
    for (amperes, celsius) in [(0.999e-8, 27.0), (1.001e-6, 27.0), (1e-7, -40.001), (1e-7, 125.001)] {
        assert!(matches!(at(amperes, celsius), Err(TableError::OutOfRange { .. })), "{amperes} A, {celsius} C");
    }
}

#[test]
fn unknown_device_and_corner_are_refused() {
    let tables = tables();
    assert!(matches!(tables.mos("nokit_lv_nmos", "tt"), Err(TableError::UnknownDevice { .. })));
    assert!(matches!(tables.mos("sg13_lv_nmos", "nokit"), Err(TableError::UnknownCorner { .. })));
    assert!(matches!(tables.npn("nokit"), Err(TableError::UnknownCorner { .. })));

    // A table written for another kit
    let path = edited("other_kit", "sg13_lv_nmos", |text| text.replace("= ihp-sg13g2", "= nokit"));
    match MosTable::read(&path, Device::LvNmos, "tt") {
        Err(error @ TableError::Header { line: 2, .. }) => assert!(error.to_string().contains("nokit")),
        other => panic!("expected a header refusal, got {other:?}"),
    }

    // A table of another device under this one's name
    let path = edited("other_device", "sg13_lv_nmos", |text| text.replace("= sg13_lv_nmos", "= sg13_lv_pmos"));
    assert!(matches!(MosTable::read(&path, Device::LvNmos, "tt"), Err(TableError::Header { line: 3, .. })));
}

#[test]
fn missing_and_garbled_files_fail() {
    // Corner listed in the limits with no table built
    match tables().mos("sg13_hv_nmos", "ss") {
        Err(error @ TableError::Read { .. }) => assert!(error.to_string().contains("sg13_hv_nmos/ss.csv")),
        other => panic!("expected a read failure, got {other:?}"),
    }

    let text = fs::read_to_string(case("sg13_hv_nmos")).expect("case");
    let row = line_of(&text, "2,1.5,1,");
    let original = text.lines().nth(row - 1).expect("row").to_string();
    let cases: Vec<(&str, String)> = vec![
        ("word", with_line(&text, row, &with_field(&original, 3, "high"))),
        ("short", with_line(&text, row, &original[..original.rfind(',').expect("fields")])),
        ("negative", with_line(&text, row, &with_field(&original, 3, "-1e-3"))),
        ("zero", with_line(&text, row, &with_field(&original, 7, "0"))),
        ("infinite", with_line(&text, row, &with_field(&original, 5, "inf"))),
    ];
    for (name, garbled) in cases {
        let path = edited(&format!("garbled_{name}"), "sg13_hv_nmos", |_| garbled.clone());
        match MosTable::read(&path, Device::HvNmos, "tt") {
            Err(TableError::Garbled { line, .. }) => assert_eq!(line, row, "{name}"),
            other => panic!("{name}: expected a garbled row, got {other:?}"),
        }
    }

    // Header only, no header, other columns, empty
    let header_end = line_of(&text, "l [um]");
    let header_only: String = text.lines().take(header_end).map(|line| format!("{line}\n")).collect();
    let path = edited("header_only", "sg13_hv_nmos", |_| header_only.clone());
    assert!(matches!(MosTable::read(&path, Device::HvNmos, "tt"), Err(TableError::Grid { .. })));
    let path = edited("no_header", "sg13_hv_nmos", |text| text.lines().skip(header_end).map(|line| format!("{line}\n")).collect());
    assert!(matches!(MosTable::read(&path, Device::HvNmos, "tt"), Err(TableError::Header { .. })));
    let path = edited("columns", "sg13_hv_nmos", |text| text.replace("gm/gds [1]", "gm/gds [dB]"));
    assert!(matches!(MosTable::read(&path, Device::HvNmos, "tt"), Err(TableError::Header { line, .. }) if line == header_end));
    let path = edited("empty", "sg13_hv_nmos", |_| String::new());
    assert!(matches!(MosTable::read(&path, Device::HvNmos, "tt"), Err(TableError::Header { .. })));

    // A curve cut off
    let cut: String = text.lines().filter(|line| !line.starts_with("2,1.5,")).map(|line| format!("{line}\n")).collect();
    let path = edited("missing_curve", "sg13_hv_nmos", |_| cut.clone());
    assert!(matches!(MosTable::read(&path, Device::HvNmos, "tt"), Err(TableError::Grid { .. })));
}

// ============================================================================
// npn13G2
// ============================================================================

#[test]
fn npn_grid_point_and_slope() {
    let npn = tables().npn("tt").expect("npn");
    let point = npn
        .at(ElectricCurrent::new::<ampere>(1e-7), ThermodynamicTemperature::new::<degree_celsius>(15.0))
        .expect("grid point");
    let row = |celsius: f64| npn.rows.iter().find(|row| row.celsius == celsius && row.current == 1e-7).expect("row").clone();
    assert!((point.vbe_one.get::<volt>() - row(15.0).vbe_one).abs() < 1e-12);
    assert!((point.dvbe.get::<volt>() - row(15.0).dvbe).abs() < 1e-12);

    // Central difference over the neighbouring temperatures
    let slope = (row(70.0).vbe_one - row(-40.0).vbe_one) / 110.0;
    assert!((in_volts_per_kelvin(point.vbe_slope) - slope).abs() < 1e-12);
    let dvbe_slope = (row(70.0).dvbe - row(-40.0).dvbe) / 110.0;
    assert!((in_volts_per_kelvin(point.dvbe_slope) - dvbe_slope).abs() < 1e-12);
    assert!(in_volts_per_kelvin(point.vbe_slope) < 0.0 && in_volts_per_kelvin(point.dvbe_slope) > 0.0);
}

#[test]
fn npn_grid_with_a_missing_current_is_refused() {
    let text = fs::read_to_string(case("npn13G2")).expect("case");
    let cut: String = text.lines().filter(|line| !line.starts_with("70,1.000000e-7")).map(|line| format!("{line}\n")).collect();
    let path = edited("npn_missing", "npn13G2", |_| cut.clone());
    assert!(matches!(NpnTable::read(&path, "tt"), Err(TableError::Grid { .. })));

    // Same count, one current moved
    let moved = text.replace("70,1.000000e-7", "70,1.100000e-7");
    let path = edited("npn_moved", "npn13G2", |_| moved.clone());
    match NpnTable::read(&path, "tt") {
        Err(error @ TableError::Grid { .. }) => assert!(error.to_string().contains(&format!("line {}", line_of(&text, "70,1.000000e-7")))),
        other => panic!("expected a grid refusal, got {other:?}"),
    }
}

#[test]
fn gm_id_lookup_returns_what_it_was_asked() {
    let table = tables().mos("sg13_lv_pmos", "tt").expect("table");
    let point = table.at_gm_id(microns(0.36), per_volt(12.0), volts(0.6)).expect("inside");
    assert!((in_per_volt(point.gm_id) - 12.0).abs() < 1e-9, "{}", in_per_volt(point.gm_id));
}
