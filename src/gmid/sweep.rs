// ----------------------------------------------------------------------------
// gmid/sweep.rs    Corner runs, wrdata reader and table build
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::fs;
use std::path::{Path, PathBuf};
use std::thread;
use std::time::Instant;

use crate::limits::Corner;
use crate::spice::Runner;

use super::deck::{self, DONE, NPN_EIGHT, NPN_ONE, OPVARS};
use super::error::TableError;
use super::plan::{Device, Family, Plan};
use super::table::{self, mos_path, npn_path, Header, MosRow, MosTable, NpnRow, NpnTable, NPN_DEVICE};

const SEED: u32 = 1;

/// Rows below this ID/W, in uA/um, are left out. At ff and -40 C the PSP gm
/// of a long pmos changes sign below a few fA/um, and gm/ID there reaches
/// thousands; 10 pA/um keeps three decades clear of that.
pub const CURRENT_FLOOR: f64 = 1e-5;

/// Points of one corner, before they are written
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Points {
    pub mos: BTreeMap<(Device, i64), Vec<MosRow>>,
    pub npn: Vec<NpnRow>,
}

impl Points {
    fn merge(&mut self, other: Points) {
        self.mos.extend(other.mos);
        self.npn.extend(other.npn);
    }
}

// ============================================================================
// wrdata files
// ============================================================================

/// Columns of a wrdata file written with wr_singlescale and wr_vecnames
struct Columns {
    path:   String,
    names:  Vec<String>,
    values: Vec<Vec<f64>>,
}

impl Columns {
    fn read(path: &Path, scale: &str, expected: &[String], rows: usize, corner: &str) -> Result<Columns, TableError> {
        let shown = path.display().to_string();
        let fail = |message: String| TableError::Sweep { corner: corner.to_string(), message: format!("{shown}: {message}") };
        let text = fs::read_to_string(path).map_err(|error| fail(error.to_string()))?;
        let mut lines = text.lines();
        let names: Vec<String> = lines.next().unwrap_or("").split_whitespace().map(str::to_ascii_lowercase).collect();
        let wanted: Vec<String> = std::iter::once(scale.to_string()).chain(expected.iter().map(|name| name.to_ascii_lowercase())).collect();
        if names != wanted {
            return Err(fail(format!("columns are {names:?}, not {wanted:?}")));
        }
        let mut values = Vec::with_capacity(rows);
        for (index, line) in lines.enumerate() {
            let row: Result<Vec<f64>, _> = line.split_whitespace().map(str::parse::<f64>).collect();
            match row {
                Ok(row) if row.len() == names.len() && row.iter().all(|value| value.is_finite()) => values.push(row),
                _ => return Err(fail(format!("line {} is not {} finite numbers", index + 2, names.len()))),
            }
        }
        if values.len() != rows {
            return Err(fail(format!("{} rows where the sweep has {rows}", values.len())));
        }
        Ok(Columns { path: shown, names, values })
    }

    fn column(&self, name: &str) -> usize {
        self.names.iter().position(|column| column == &name.to_ascii_lowercase()).expect("column checked on read")
    }

    /// The scale column must step as the deck asked.
    fn check_scale(&self, expected: impl Iterator<Item = f64>, corner: &str) -> Result<(), TableError> {
        for (index, wanted) in expected.enumerate() {
            if (self.values[index][0] - wanted).abs() > 1e-6 {
                return Err(TableError::Sweep {
                    corner:  corner.to_string(),
                    message: format!("{}: sweep point {} is {}, not {wanted}", self.path, index + 1, self.values[index][0]),
                });
            }
        }
        Ok(())
    }
}

// ============================================================================
// Points
// ============================================================================

/// MOS rows from the operating-point values at one bias point
fn mos_row(plan: &Plan, length_nm: i64, vds: f64, vgs: f64, opvars: &[f64; 7]) -> MosRow {
    let [ids, gm, gds, cgg, cgd, cgsol, cgdol] = *opvars;
    let width_um = plan.width_nm() as f64 / 1000.0;
    let gate = cgg + cgsol + cgdol;
    let drain = cgd + cgdol;
    MosRow {
        line:         0,
        length_um:    length_nm as f64 / 1000.0,
        vds,
        vgs,
        id_per_width: ids / width_um * 1e6,
        gm_id:        gm / ids,
        gm_gds:       gm / gds,
        cgg_width:    gate / width_um * 1e15,
        cgd_width:    drain / width_um * 1e15,
        ft:           gm / (2.0 * PI * gate),
    }
}

/// Reads the wrdata files that `deck::corner_deck` wrote in `run_dir`.
pub fn collect(plan: &Plan, corner: &Corner, instances: &[(Device, i64)], npn: bool, run_dir: &Path) -> Result<Points, TableError> {
    let mut points = Points::default();
    for family in [Family::Lv, Family::Hv] {
        let members: Vec<(Device, i64)> = instances.iter().copied().filter(|(device, _)| device.family() == family).collect();
        if members.is_empty() {
            continue;
        }
        let bias = plan.bias(family);
        let vectors: Vec<String> = members
            .iter()
            .flat_map(|(device, length)| OPVARS.iter().map(|name| deck::opvar(*device, *length, name)))
            .collect();
        for vds_mv in &bias.vds_mv {
            let path = run_dir.join(deck::mos_file(family, *vds_mv));
            let columns = Columns::read(&path, "v-sweep", &vectors, bias.vgs_points(), &corner.name)?;
            let vgs_of = |index: usize| (index as i64 * bias.vgs_step_mv) as f64 / 1000.0;
            columns.check_scale((0..bias.vgs_points()).map(vgs_of), &corner.name)?;
            for (device, length) in &members {
                let first = columns.column(&deck::opvar(*device, *length, OPVARS[0]));
                let rows = points.mos.entry((*device, *length)).or_default();
                for (index, values) in columns.values.iter().enumerate() {
                    let opvars: [f64; 7] = values[first..first + 7].try_into().expect("seven columns");
                    let row = mos_row(plan, *length, *vds_mv as f64 / 1000.0, vgs_of(index), &opvars);
                    if row.id_per_width >= CURRENT_FLOOR {
                        rows.push(row);
                    }
                }
            }
        }
    }
    if npn {
        let temperatures = plan.npn.temperatures();
        let vectors = [format!("v({NPN_ONE})"), format!("v({NPN_EIGHT})")];
        let mut by_current = Vec::new();
        for (index, current) in plan.npn.currents().iter().enumerate() {
            let columns = Columns::read(&run_dir.join(deck::npn_file(index)), "temp-sweep", &vectors, temperatures.len(), &corner.name)?;
            columns.check_scale(temperatures.iter().map(|celsius| *celsius as f64), &corner.name)?;
            by_current.push((*current, columns));
        }
        for (temperature_index, celsius) in temperatures.iter().enumerate() {
            for (current, columns) in &by_current {
                let values = &columns.values[temperature_index];
                points.npn.push(NpnRow {
                    line:      0,
                    celsius:   *celsius as f64,
                    current:   *current,
                    vbe_one:   values[1],
                    vbe_eight: values[2],
                    dvbe:      values[1] - values[2],
                });
            }
        }
    }
    Ok(points)
}

// ============================================================================
// Runs
// ============================================================================

/// Runs one deck in `run_dir` and reads back its points.
pub fn run_deck(
    runner: &Runner,
    plan: &Plan,
    corner: &Corner,
    instances: &[(Device, i64)],
    npn: bool,
    run_dir: &Path,
) -> Result<Points, TableError> {
    let (deck, sweeps) = deck::corner_deck(plan, corner, instances, npn);
    let measures = runner
        .run(&deck, run_dir, SEED, &[DONE])
        .map_err(|error| TableError::Sweep { corner: corner.name.clone(), message: error.to_string() })?;
    if measures[DONE] != sweeps as f64 {
        return Err(TableError::Sweep {
            corner:  corner.name.clone(),
            message: format!("{} sweeps ran of {sweeps}", measures[DONE]),
        });
    }
    collect(plan, corner, instances, npn, run_dir)
}

/// Every point of one corner from one ngspice process
pub fn corner_points(runner: &Runner, plan: &Plan, corner: &Corner, run_root: &Path) -> Result<Points, TableError> {
    run_deck(runner, plan, corner, &plan.instances(), true, &run_root.join(&corner.name))
}

// ============================================================================
// Tables
// ============================================================================

fn generator(plan: &Plan) -> String {
    format!("Generated by kaldo tables --grid {}; not to be edited.", plan.name)
}

/// Writes the tables of one corner under `root` and reads each one back,
/// so a table that the lookups would refuse fails its build.
pub fn write_tables(root: &Path, plan: &Plan, corner: &Corner, points: &Points) -> Result<Vec<PathBuf>, TableError> {
    let mut written = Vec::new();
    for device in Device::ALL {
        let mut rows: Vec<MosRow> = points
            .mos
            .iter()
            .filter(|((member, _), _)| *member == device)
            .flat_map(|(_, rows)| rows.iter().cloned())
            .collect();
        if rows.is_empty() {
            continue;
        }
        rows.sort_by(|first, second| {
            (first.length_um, first.vds, first.vgs).partial_cmp(&(second.length_um, second.vds, second.vgs)).expect("finite keys")
        });
        let sign = if device.is_pmos() { "magnitudes; vgs is VSG, vds is VSD, id is the current out of the drain" } else { "as simulated" };
        let header = Header {
            generator: generator(plan),
            device:    device.name().to_string(),
            corner:    corner.name.clone(),
            notes:     vec![
                ("models".to_string(), format!("{} {}", device.family().library(), corner.mos_section())),
                ("temperature".to_string(), format!("{} C", corner.celsius)),
                ("width".to_string(), format!("{} um in {} fingers", plan.width_nm() as f64 / 1000.0, plan.fingers)),
                ("vsb".to_string(), "0 V".to_string()),
                ("signs".to_string(), sign.to_string()),
                ("floor".to_string(), format!("rows below {CURRENT_FLOOR:e} uA/um are left out")),
                ("capacitance".to_string(), "cgg and cgd include the overlap capacitances".to_string()),
                ("ft".to_string(), "gm / (2 pi cgg)".to_string()),
            ],
        };
        let path = mos_path(root, device, &corner.name);
        table::write_mos(&path, &header, &rows)?;
        MosTable::read(&path, device, &corner.name)?;
        written.push(path);
    }
    if !points.npn.is_empty() {
        let header = Header {
            generator: generator(plan),
            device:    NPN_DEVICE.to_string(),
            corner:    corner.name.clone(),
            notes:     vec![
                ("models".to_string(), format!("cornerHBT.lib {}", corner.hbt_section())),
                ("units".to_string(), format!("Nx 1, le {}, we {}, diode connected", plan.npn_le, plan.npn_we)),
                ("columns".to_string(), "i into one unit and into eight in parallel; dvbe = vbe1 - vbe8".to_string()),
            ],
        };
        let path = npn_path(root, &corner.name);
        table::write_npn(&path, &header, &points.npn)?;
        NpnTable::read(&path, &corner.name)?;
        written.push(path);
    }
    Ok(written)
}

/// Builds every table, one ngspice process a corner, the corners at once.
pub fn build(runner: &Runner, plan: &Plan, corners: &[Corner], root: &Path) -> Result<Vec<PathBuf>, TableError> {
    let run_root = root.join("run");
    let outcomes: Vec<Result<Vec<PathBuf>, TableError>> = thread::scope(|scope| {
        let handles: Vec<_> = corners
            .iter()
            .map(|corner| {
                let run_root = &run_root;
                scope.spawn(move || {
                    let points = corner_points(runner, plan, corner, run_root)?;
                    write_tables(root, plan, corner, &points)
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().expect("corner thread panicked")).collect()
    });
    let mut written = Vec::new();
    for outcome in outcomes {
        written.extend(outcome?);
    }
    Ok(written)
}

// ============================================================================
// Benchmark
// ============================================================================

/// Times of the two builds of one corner, over the same points
#[derive(Clone, Debug)]
pub struct Timing {
    pub corner:            String,
    pub per_corner_s:      f64,
    pub per_length_s:      f64,
    pub per_length_runs:   usize,
    pub largest_deviation: f64,
}

fn largest_deviation(first: &Points, second: &Points) -> Option<f64> {
    if first.mos.len() != second.mos.len() || first.npn.len() != second.npn.len() {
        return None;
    }
    let relative = |a: f64, b: f64| if a == b { 0.0 } else { (a - b).abs() / a.abs().max(b.abs()) };
    let mut largest: f64 = 0.0;
    for (key, rows) in &first.mos {
        let other = second.mos.get(key)?;
        if other.len() != rows.len() {
            return None;
        }
        for (row, twin) in rows.iter().zip(other) {
            for (a, b) in row.measured().iter().zip(twin.measured()) {
                largest = largest.max(relative(*a, b));
            }
        }
    }
    for (row, twin) in first.npn.iter().zip(&second.npn) {
        largest = largest.max(relative(row.vbe_one, twin.vbe_one)).max(relative(row.vbe_eight, twin.vbe_eight));
    }
    Some(largest)
}

/// Runs one corner as one process, then as one process a length and one for
/// the npn13G2 pair, one process at a time.
pub fn benchmark(runner: &Runner, plan: &Plan, corner: &Corner, run_root: &Path) -> Result<Timing, TableError> {
    let start = Instant::now();
    let whole = corner_points(runner, plan, corner, &run_root.join("per_corner"))?;
    let per_corner_s = start.elapsed().as_secs_f64();

    let start = Instant::now();
    let mut split = Points::default();
    let instances = plan.instances();
    for (device, length) in &instances {
        let run_dir = run_root.join("per_length").join(&corner.name).join(deck::instance(*device, *length));
        split.merge(run_deck(runner, plan, corner, &[(*device, *length)], false, &run_dir)?);
    }
    let run_dir = run_root.join("per_length").join(&corner.name).join("npn");
    split.merge(run_deck(runner, plan, corner, &[], true, &run_dir)?);
    let per_length_s = start.elapsed().as_secs_f64();

    let largest_deviation = largest_deviation(&whole, &split).ok_or_else(|| TableError::Sweep {
        corner:  corner.name.clone(),
        message: "the two builds did not give the same points".to_string(),
    })?;
    Ok(Timing {
        corner: corner.name.clone(),
        per_corner_s,
        per_length_s,
        per_length_runs: instances.len() + 1,
        largest_deviation,
    })
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;
    use crate::gmid::plan::Bias;
    use crate::limits::parse_corners;
    use std::env;

    fn folder(test: &str) -> PathBuf {
        let path = env::temp_dir().join(format!("kaldo-sweep-{}-{test}", std::process::id()));
        let _ = fs::remove_dir_all(&path);
        fs::create_dir_all(&path).expect("test folder");
        path
    }

    fn row(vgs: f64, id_per_width: f64) -> MosRow {
        MosRow {
            line: 0,
            length_um: 1.0,
            vds: 0.6,
            vgs,
            id_per_width,
            gm_id: 10.0,
            gm_gds: 40.0,
            cgg_width: 2.0,
            cgd_width: 0.4,
            ft: 1e8,
        }
    }

    fn points(currents: &[f64]) -> Points {
        let mut points = Points::default();
        let rows = currents.iter().enumerate().map(|(index, current)| row(index as f64 * 0.1, *current)).collect();
        points.mos.insert((Device::LvNmos, 1000), rows);
        points
    }

    #[test]
    fn largest_deviation_in_both_orders() {
        let base = points(&[1.0, 1.0, 1.0]);
        let early = points(&[1.2, 1.01, 1.0]);
        let late = points(&[1.01, 1.0, 1.2]);
        for other in [&early, &late] {
            let deviation = largest_deviation(&base, other).expect("same points");
            assert!((deviation - 0.2 / 1.2).abs() < 1e-12, "{deviation}");
        }
        assert_eq!(largest_deviation(&base, &base), Some(0.0));
        assert_eq!(largest_deviation(&base, &points(&[1.0, 1.0])), None);
    }

    fn write(folder: &Path, text: &str) -> PathBuf {
        let path = folder.join("lv_vds100.dat");
        fs::write(&path, text).expect("wrdata file");
        path
    }

    #[test]
    fn wrdata_reads_and_refuses_what_it_cannot_use() {
        let folder = folder("wrdata");
        let expected = vec!["@n.x1.n1[ids]".to_string()];
        let good = " v-sweep  @n.x1.n1[ids]\n 0.0e+00 1.0e-09\n 1.0e-02 2.0e-09\n";
        let columns = Columns::read(&write(&folder, good), "v-sweep", &expected, 2, "tt").expect("good file");
        assert!(columns.check_scale([0.0, 0.01].into_iter(), "tt").is_ok());
        assert!(columns.check_scale([0.0, 0.02].into_iter(), "tt").is_err());

        let bad = [
            ("other column", " v-sweep  @n.x1.n1[gm]\n 0.0e+00 1.0e-09\n 1.0e-02 2.0e-09\n", 2),
            ("short file", good, 3),
            ("word", " v-sweep  @n.x1.n1[ids]\n 0.0e+00 nan\n 1.0e-02 2.0e-09\n", 2),
            ("missing value", " v-sweep  @n.x1.n1[ids]\n 0.0e+00\n 1.0e-02 2.0e-09\n", 2),
            ("empty", "", 2),
        ];
        for (name, text, rows) in bad {
            let outcome = Columns::read(&write(&folder, text), "v-sweep", &expected, rows, "tt");
            assert!(matches!(outcome, Err(TableError::Sweep { .. })), "{name}");
        }
        let missing = Columns::read(&folder.join("absent.dat"), "v-sweep", &expected, 2, "tt");
        assert!(matches!(missing, Err(TableError::Sweep { .. })));
    }

    #[test]
    fn rows_below_the_floor_are_left_out() {
        let folder = folder("floor");
        let mut plan = Plan::small();
        plan.lengths_nm = vec![(Device::HvPmos, vec![400])];
        plan.hv = Bias { vds_mv: vec![300], vgs_top_mv: 20, vgs_step_mv: 10 };
        let corner = parse_corners("x", include_str!("../../signoff/ldo12.limits.toml")).expect("corners")[2].clone();
        let vectors: Vec<String> = OPVARS.iter().map(|name| deck::opvar(Device::HvPmos, 400, name)).collect();
        let mut text = format!("v-sweep {}\n", vectors.join(" "));
        text.push_str("0.00 1e-17 -1e-12 1e-12 1e-15 1e-17 1e-16 1e-16\n");
        text.push_str("0.01 1e-10  3e-9  1e-11 1e-15 1e-17 1e-16 1e-16\n");
        text.push_str("0.02 2e-10  6e-9  2e-11 1e-15 1e-17 1e-16 1e-16\n");
        fs::write(folder.join(deck::mos_file(Family::Hv, 300)), text).expect("wrdata file");
        let points = collect(&plan, &corner, &[(Device::HvPmos, 400)], false, &folder).expect("points");
        let rows = &points.mos[&(Device::HvPmos, 400)];
        let kept: Vec<f64> = rows.iter().map(|row| row.vgs).collect();
        assert_eq!(kept, [0.01, 0.02]);
    }

    #[test]
    fn operating_point_values_convert_to_table_units() {
        let plan = Plan::small();
        let above = mos_row(&plan, 1000, 0.6, 0.3, &[1e-10, 3e-9, 1e-11, 1e-15, 1e-17, 1e-16, 1e-16]);
        let below = mos_row(&plan, 1000, 0.6, 0.0, &[1e-11, 3e-10, 1e-12, 1e-15, 1e-17, 1e-16, 1e-16]);
        assert!((above.id_per_width - 1e-5).abs() < 1e-18, "10 pA/um: {}", above.id_per_width);
        assert!(above.id_per_width >= CURRENT_FLOOR && below.id_per_width < CURRENT_FLOOR);
        assert!((above.gm_id - 30.0).abs() < 1e-9);
        assert!((above.cgg_width - (1e-15 + 2e-16) / 10.0 * 1e15).abs() < 1e-12);
    }
}
