// ----------------------------------------------------------------------------
// sizing/kit.rs    Kit constants and the drawing grid
// ----------------------------------------------------------------------------

// ============================================================================
// Physics
// ============================================================================

pub const BOLTZMANN: f64 = 1.380_649e-23;
pub const CHARGE:    f64 = 1.602_176_634e-19;
pub const ZERO_C:    f64 = 273.15;

/// kT/q at a temperature in degrees Celsius
pub fn thermal_voltage(celsius: f64) -> f64 {
    BOLTZMANN * (celsius + ZERO_C) / CHARGE
}

// ============================================================================
// rppd
// ============================================================================

// Sheet resistances of cornerRES.lib, sections res_typ, res_bcs, res_wcs
pub const RPPD_SHEET_TYPICAL: f64 = 260.0;
pub const RPPD_SHEET_BEST:    f64 = 234.0;
pub const RPPD_SHEET_WORST:   f64 = 286.0;

// Model res_rppd of resistors_mod.lib. The width grows by 6 nm in the
// subcircuit and by xw = 6 nm again in the model.
pub const RPPD_WIDTH_GROWTH: f64 = 0.012e-6;
pub const RPPD_HEAD:         f64 = 35e-6;
pub const RPPD_TC1:          f64 = 170e-6;
pub const RPPD_TC2:          f64 = 0.4e-6;
pub const RPPD_HEAD_TC1:     f64 = -950e-6;
pub const RPPD_TNOM:         f64 = 27.0;

// Mismatch of res_rppd: sheet in % per µm, width and length in µm
pub const RPPD_SHEET_SIGMA:  f64 = 0.015;
pub const RPPD_WIDTH_SIGMA:  f64 = 0.01e-6;
pub const RPPD_LENGTH_SIGMA: f64 = 0.01e-6;

/// Sheet resistance of rppd for a spread name (typ, bcs or wcs)
pub fn rppd_sheet(spread: &str) -> Option<f64> {
    match spread {
        "typ" => Some(RPPD_SHEET_TYPICAL),
        "bcs" => Some(RPPD_SHEET_BEST),
        "wcs" => Some(RPPD_SHEET_WORST),
        _     => None,
    }
}

/// Resistance of one rppd unit of width and length in metres, as the
/// model computes it: the body over the grown width and one head at each end.
pub fn rppd_unit(sheet: f64, width: f64, length: f64, celsius: f64) -> f64 {
    let rise = celsius - RPPD_TNOM;
    let body = sheet * length / (width + RPPD_WIDTH_GROWTH) * (1.0 + RPPD_TC1 * rise + RPPD_TC2 * rise * rise);
    let heads = 2.0 * RPPD_HEAD / width * (1.0 + RPPD_HEAD_TC1 * rise);
    body + heads
}

/// Relative σ of one rppd unit: sheet, width and length terms of the body,
/// which carries all but the heads of the unit's resistance
pub fn rppd_sigma(width: f64, length: f64) -> f64 {
    let grown = width + RPPD_WIDTH_GROWTH;
    let (grown_um, length_um) = (grown * 1e6, length * 1e6);
    let sheet = RPPD_SHEET_SIGMA / (grown_um * length_um).sqrt();
    let across = RPPD_WIDTH_SIGMA / grown / length_um.sqrt();
    let along = RPPD_LENGTH_SIGMA / length / grown_um.sqrt();
    let body = rppd_unit(RPPD_SHEET_TYPICAL, width, length, RPPD_TNOM) - 2.0 * RPPD_HEAD / width;
    body / rppd_unit(RPPD_SHEET_TYPICAL, width, length, RPPD_TNOM) * (sheet * sheet + across * across + along * along).sqrt()
}

// ============================================================================
// cap_cmim
// ============================================================================

// cornerCAP.lib carea and model cmim_core of capacitors_mod.lib
pub const CMIM_AREA:      f64 = 1.5e-15 * 1e12;
pub const CMIM_PERIMETER: f64 = 40e-18 * 1e6;

/// Area factor of cap_cmim for a spread name
pub fn cmim_factor(spread: &str) -> Option<f64> {
    match spread {
        "typ" => Some(1.0),
        "bcs" => Some(0.9),
        "wcs" => Some(1.1),
        _     => None,
    }
}

/// Capacitance of one cap_cmim of sides in metres
pub fn cmim(width: f64, length: f64, factor: f64) -> f64 {
    CMIM_AREA * factor * width * length + CMIM_PERIMETER * 2.0 * (width + length)
}

// ============================================================================
// Mismatch
// ============================================================================

// sg13g2_moshv_mismatch.lib, per device: σ(VT) in V·µm, σ(β)/β in µm, and
// the width and length spreads
pub const HV_NMOS_VT:    f64 = 7e-3;
pub const HV_PMOS_VT:    f64 = 4.5e-3;
pub const HV_NMOS_BETA:  f64 = 0.005;
pub const HV_PMOS_BETA:  f64 = 0.004;
pub const MOS_DIMENSION: f64 = 3e-9;

// sg13g2_hbt_mod_mismatch.lib, emitter area σ of every npn13G2 instance
pub const NPN_AREA: f64 = 0.1;

// ============================================================================
// Grid
// ============================================================================

pub const FINGER_GRID:        i64 = 10;
pub const FINGER_MINIMUM:     i64 = 300;
pub const FINGER_TABLE:       i64 = 5_000;
pub const MIM_GRID:           i64 = 10;
pub const MIM_MINIMUM:        i64 = 7_000;
pub const HV_NMOS_SHORTEST:   i64 = 450;

/// Rounds nanometres to the nearest grid point
pub fn nearest(nanometres: f64, grid: i64) -> i64 {
    (nanometres / grid as f64).round() as i64 * grid
}

/// Fingers and finger width for a total width in nanometres. Devices of
/// 5 µm or more keep fingers of 5 µm, as the tables were swept; narrower
/// devices take one finger on the 10 nm grid.
pub fn fingers(width: f64) -> (u32, i64) {
    if width >= FINGER_TABLE as f64 {
        ((width / FINGER_TABLE as f64).round().max(1.0) as u32, FINGER_TABLE)
    } else {
        (1, nearest(width, FINGER_GRID).max(FINGER_MINIMUM))
    }
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rppd_unit_against_ngspice() {
        // One 0.5 µm by 20 µm unit with 0.1 V across it, make study-kit: 10,296.3 Ω
        // (res_typ, 27 C), 11,527.9 Ω (res_wcs, 125 C), 9,201.8 Ω (res_bcs, -40 C)
        let cases = [(RPPD_SHEET_TYPICAL, 27.0, 10_296.3), (RPPD_SHEET_WORST, 125.0, 11_527.9), (RPPD_SHEET_BEST, -40.0, 9_201.8)];
        for (sheet, celsius, simulated) in cases {
            let unit = rppd_unit(sheet, 0.5e-6, 20e-6, celsius);
            assert!((unit / simulated - 1.0).abs() < 1e-4, "{unit} against {simulated}");
        }
    }

    #[test]
    fn rppd_sigma_against_monte_carlo() {
        // make study-kit, 200 samples of two 29-unit strings: σ(ΔR/R) = 0.1706 %
        let strings = rppd_sigma(0.5e-6, 20e-6) * 2f64.sqrt() / 29f64.sqrt();
        assert!((strings / 0.001706 - 1.0).abs() < 0.05, "{strings}");
    }

    #[test]
    fn cmim_of_a_hundred_micron_square() {
        // The kit notes simulate 100 µm by 100 µm at 15.0 pF with cap_typ.
        let capacitance = cmim(100e-6, 100e-6, 1.0);
        assert!((capacitance / 15.0e-12 - 1.0).abs() < 0.002, "{capacitance}");
    }

    #[test]
    fn thermal_voltage_at_room_temperature() {
        assert!((thermal_voltage(27.0) - 25.865e-3).abs() < 1e-5);
    }

    #[test]
    fn fingers_keep_five_microns_or_take_one_on_the_grid() {
        assert_eq!(fingers(12_400.0), (2, 5_000));
        assert_eq!(fingers(12_600.0), (3, 5_000));
        assert_eq!(fingers(4_994.0), (1, 4_990));
        assert_eq!(fingers(120.0), (1, 300));
    }
}
