// ----------------------------------------------------------------------------
// gmid_checks.rs    Built tables against direct runs and hand values
// ----------------------------------------------------------------------------

use std::env;
use std::path::{Path, PathBuf};

use uom::si::electric_current::ampere;
use uom::si::electric_potential::volt;
use uom::si::f64::{ElectricCurrent, ElectricPotential, Length, ThermodynamicTemperature};
use uom::si::frequency::hertz;
use uom::si::length::micrometer;
use uom::si::ratio::ratio;
use uom::si::thermodynamic_temperature::degree_celsius;

use kaldo::gmid::deck::NPN_ONE;
use kaldo::gmid::lookup::{in_femtofarads_per_micrometre, in_microamperes_per_micrometre, in_per_volt, in_volts_per_kelvin, per_volt};
use kaldo::gmid::{Device, Plan, Tables};
use kaldo::limits::{self, Corner};
use kaldo::spice::{self, Measures};

const TABLES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/build/gmid");
const LIMITS: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/ldo12.limits.toml");

const BOLTZMANN: f64 = 1.380649e-23;
const CHARGE:    f64 = 1.602176634e-19;

fn corners() -> Vec<Corner> {
    limits::corners(Path::new(LIMITS)).expect("limits")
}

fn tt() -> Corner {
    corners().into_iter().find(|corner| corner.name == "tt").expect("tt corner")
}

/// The tables that `make tables` built; a missing folder fails the test.
fn tables() -> Tables {
    assert!(Path::new(TABLES).join("npn13G2").is_dir(), "{TABLES} holds no tables; run make tables first");
    Tables::open(Path::new(TABLES), &corners())
}

fn folder(test: &str) -> PathBuf {
    env::temp_dir().join(format!("kaldo-gmid-{}-{test}", std::process::id()))
}

fn thermal_voltage(celsius: f64) -> f64 {
    BOLTZMANN * (celsius + 273.15) / CHARGE
}

fn relative(table: f64, direct: f64) -> f64 {
    (table - direct).abs() / direct.abs()
}

// ============================================================================
// Second simulation
// ============================================================================

/// One device at one bias point, with a width and finger count of its own
fn direct_mos(device: Device, finger_um: f64, fingers: u32, length_um: f64, vgs: f64, vds: f64, test: &str) -> Measures {
    let corner = tt();
    let sign = if device.is_pmos() { -1.0 } else { 1.0 };
    let probe = |name: &str| format!("@n.xdut.n{}[{name}]", device.name());
    let names = ["ids", "gm", "gds", "cgg", "cgd", "cgsol", "cgdol"];
    let mut deck = format!("direct operating point of {}\n.temp {}\n", device.name(), corner.celsius);
    deck.push_str(&format!(".lib {} {}\n", device.family().library(), corner.mos_section()));
    deck.push_str(&format!("vg g 0 {}\nvd d 0 {}\n", sign * vgs, sign * vds));
    deck.push_str(&format!("xdut d g 0 0 {} w={}u l={length_um}u ng={fingers}\n", device.name(), finger_um * fingers as f64));
    deck.push_str(".control\n");
    deck.push_str(&format!("save {}\nop\n", names.map(probe).join(" ")));
    for name in names {
        deck.push_str(&format!("let {name} = {}\necho {name} = $&{name}\n", probe(name)));
    }
    deck.push_str(".endc\n.end\n");
    spice::run(&deck, &folder(test), 1, &names).expect("direct run")
}

/// Between grid lengths, grid VDS values and table rows
fn compare_mos(device: Device, length_um: f64, vds: f64, gm_id: f64) {
    let table = tables().mos(device.name(), "tt").expect("built table");
    assert!(!table.lengths.contains(&length_um) && !table.vds.contains(&vds), "the point must lie between grid points");
    let point = table
        .at_gm_id(Length::new::<micrometer>(length_um), per_volt(gm_id), ElectricPotential::new::<volt>(vds))
        .expect("inside the table");
    let vgs = point.vgs.get::<volt>();
    let plan = Plan::full();
    let finger_um = plan.finger_width_nm as f64 / 1000.0;
    let direct = direct_mos(device, finger_um, plan.fingers, length_um, vgs, vds, device.name());

    let width_um = plan.width_nm() as f64 / 1000.0;
    let gate = direct["cgg"] + direct["cgsol"] + direct["cgdol"];
    let checks = [
        ("id/w",   in_microamperes_per_micrometre(point.id_per_width), direct["ids"] / width_um * 1e6, 0.10),
        ("gm/id",  in_per_volt(point.gm_id), direct["gm"] / direct["ids"], 0.05),
        ("gm/gds", point.gm_gds.get::<ratio>(), direct["gm"] / direct["gds"], 0.25),
        ("cgg/w",  in_femtofarads_per_micrometre(point.cgg_per_width), gate / width_um * 1e15, 0.05),
        ("cgd/w",  in_femtofarads_per_micrometre(point.cgd_per_width), (direct["cgd"] + direct["cgdol"]) / width_um * 1e15, 0.10),
        ("ft",     point.ft.get::<hertz>(), direct["gm"] / (2.0 * std::f64::consts::PI * gate), 0.10),
    ];
    for (name, table_value, direct_value, tolerance) in checks {
        let error = relative(table_value, direct_value);
        println!("{} {name}: table {table_value:.5e}, direct {direct_value:.5e}, {:.2} %", device.name(), error * 100.0);
        assert!(error < tolerance, "{} {name}: table {table_value} against direct {direct_value}", device.name());
    }
}

#[test]
fn lv_nmos_between_grid_points_matches_a_direct_run() {
    compare_mos(Device::LvNmos, 0.7, 0.45, 15.0);
}

#[test]
fn lv_pmos_between_grid_points_matches_a_direct_run() {
    compare_mos(Device::LvPmos, 0.7, 0.45, 15.0);
}

#[test]
fn hv_nmos_between_grid_points_matches_a_direct_run() {
    compare_mos(Device::HvNmos, 1.5, 0.8, 12.0);
}

#[test]
fn hv_pmos_between_grid_points_matches_a_direct_run() {
    compare_mos(Device::HvPmos, 1.5, 0.8, 12.0);
}

#[test]
fn npn_pair_between_grid_points_matches_a_direct_run() {
    let (amperes, celsius) = (2.7e-6, 52.0);
    let npn = tables().npn("tt").expect("built table");
    assert!(!npn.currents.contains(&amperes) && !npn.temperatures.contains(&celsius));
    let point = npn
        .at(ElectricCurrent::new::<ampere>(amperes), ThermodynamicTemperature::new::<degree_celsius>(celsius))
        .expect("inside the table");

    // Direct run one kelvin either side and at the point
    let plan = Plan::full();
    let unit = format!("npn13G2 Nx=1 le={} we={}", plan.npn_le, plan.npn_we);
    let mut deck = format!("direct npn13G2 pair\n.lib cornerHBT.lib {}\n", tt().hbt_section());
    deck.push_str(&format!("i_one 0 {NPN_ONE} {amperes}\nx_one {NPN_ONE} {NPN_ONE} 0 0 {unit}\ni_eight 0 eight {amperes}\n"));
    for index in 1..=8 {
        deck.push_str(&format!("x_eight{index} eight eight 0 0 {unit}\n"));
    }
    deck.push_str(&format!(".control\ndc temp {} {} 1\n", celsius - 1.0, celsius + 1.0));
    deck.push_str(&format!("let one = v({NPN_ONE})[1]\nlet eight = v(eight)[1]\n"));
    deck.push_str(&format!("let slope = (v({NPN_ONE})[2] - v({NPN_ONE})[0]) / 2\n"));
    deck.push_str("echo one = $&one\necho eight = $&eight\necho slope = $&slope\n.endc\n.end\n");
    let direct = spice::run(&deck, &folder("npn"), 1, &["one", "eight", "slope"]).expect("direct run");

    let vbe_error = (point.vbe_one.get::<volt>() - direct["one"]).abs();
    let dvbe_error = (point.dvbe.get::<volt>() - (direct["one"] - direct["eight"])).abs();
    let slope_error = relative(in_volts_per_kelvin(point.vbe_slope), direct["slope"]);
    println!("npn13G2: vbe {vbe_error:.2e} V, dvbe {dvbe_error:.2e} V, slope {:.2} %", slope_error * 100.0);
    assert!(vbe_error < 1e-3, "VBE off by {vbe_error} V");
    assert!(dvbe_error < 2e-4, "delta VBE off by {dvbe_error} V");
    assert!(slope_error < 0.03, "slope {} against {}", in_volts_per_kelvin(point.vbe_slope), direct["slope"]);
}

/// The tables hold fingers of 5 um. The kit's narrow-width terms raise the
/// current density of a 1 um finger, so a device drawn that narrow departs
/// from the table. This case stays in as a listed miss.
#[test]
#[ignore = "listed miss kaldo:case:narrow_fingers; the tables hold 5 um fingers only"]
fn narrow_finger_matches_the_table() {
    let (device, length_um, vds) = (Device::HvNmos, 1.0, 1.0);
    let table = tables().mos(device.name(), "tt").expect("built table");
    let point = table
        .at_gm_id(Length::new::<micrometer>(length_um), per_volt(12.0), ElectricPotential::new::<volt>(vds))
        .expect("grid point");
    let direct = direct_mos(device, 1.0, 1, length_um, point.vgs.get::<volt>(), vds, "narrow");
    let table_value = in_microamperes_per_micrometre(point.id_per_width);
    let direct_value = direct["ids"] / 1.0 * 1e6;
    let gm_id = direct["gm"] / direct["ids"];
    println!("1 um finger: id/w table {table_value:.4} uA/um, direct {direct_value:.4} uA/um; gm/id direct {gm_id:.2} /V");
    assert!(relative(table_value, direct_value) < 0.10, "id/w {table_value} against {direct_value}");
}

// ============================================================================
// Hand values
// ============================================================================

/// A 1:8 pair at equal currents gives kT/q ln 8 for an ideal junction. The
/// kit's npn13G2 has an emission coefficient of 1.018 (nf in
/// sg13g2_hbt_mod.lib), so the ratio lies a few per cent above one.
#[test]
fn delta_vbe_is_kt_over_q_ln8() {
    let npn = tables().npn("tt").expect("built table");
    let point = npn
        .at(ElectricCurrent::new::<ampere>(1e-6), ThermodynamicTemperature::new::<degree_celsius>(27.0))
        .expect("grid point");
    let ideal = thermal_voltage(27.0) * 8f64.ln();
    let share = point.dvbe.get::<volt>() / ideal;
    println!("delta VBE {:.3} mV against kT/q ln 8 = {:.3} mV, ratio {share:.4}", point.dvbe.get::<volt>() * 1e3, ideal * 1e3);
    assert!((1.0..1.05).contains(&share), "ratio {share}");
    assert!(in_volts_per_kelvin(point.dvbe_slope) > 0.0, "delta VBE must rise with temperature");
}

/// In weak inversion gm/ID = 1/(n Vt). The slope factor of a bulk device
/// lies between 1.1 and 1.5, which at 27 C bounds gm/ID to 25.8 /V to 35.2 /V.
#[test]
fn weak_inversion_gm_id_is_one_over_n_vt() {
    let table = tables().mos("sg13_lv_nmos", "tt").expect("built table");
    let point = table
        .at_vgs(Length::new::<micrometer>(1.0), ElectricPotential::new::<volt>(0.1), ElectricPotential::new::<volt>(0.6))
        .expect("weak inversion point");
    let gm_id = in_per_volt(point.gm_id);
    let vt = thermal_voltage(27.0);
    let slope_factor = 1.0 / (gm_id * vt);
    println!("gm/ID {gm_id:.2} /V at VGS 0.1 V, slope factor {slope_factor:.3}");
    assert!((1.0 / (1.5 * vt)..1.0 / (1.1 * vt)).contains(&gm_id), "gm/ID {gm_id}");
}
