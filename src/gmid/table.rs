// ----------------------------------------------------------------------------
// gmid/table.rs    Table file writer, reader and row checks
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use super::error::TableError;
use super::plan::{Device, KIT};

pub const NPN_DEVICE: &str = "npn13G2";

pub const MOS_COLUMNS: &str =
    "l [um],vds [V],vgs [V],id/w [uA/um],gm/id [1/V],gm/gds [1],cgg/w [fF/um],cgd/w [fF/um],ft [Hz]";
pub const NPN_COLUMNS: &str = "t [C],i [A],vbe1 [V],vbe8 [V],dvbe [V]";

// ============================================================================
// Rows
// ============================================================================

/// One bias point of a MOS table, in the file's units
#[derive(Clone, Debug, PartialEq)]
pub struct MosRow {
    pub line:         usize,
    pub length_um:    f64,
    pub vds:          f64,
    pub vgs:          f64,
    pub id_per_width: f64,
    pub gm_id:        f64,
    pub gm_gds:       f64,
    pub cgg_width:    f64,
    pub cgd_width:    f64,
    pub ft:           f64,
}

impl MosRow {
    /// The quantities that lookups interpolate, in column order after VGS
    pub fn measured(&self) -> [f64; 6] {
        [self.id_per_width, self.gm_id, self.gm_gds, self.cgg_width, self.cgd_width, self.ft]
    }
}

/// One point of the npn13G2 table
#[derive(Clone, Debug, PartialEq)]
pub struct NpnRow {
    pub line:      usize,
    pub celsius:   f64,
    pub current:   f64,
    pub vbe_one:   f64,
    pub vbe_eight: f64,
    pub dvbe:      f64,
}

/// Header lines above the columns, after the generator line
#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub generator: String,
    pub device:    String,
    pub corner:    String,
    pub notes:     Vec<(String, String)>,
}

// ============================================================================
// Tables
// ============================================================================

/// A MOS table: one VGS curve for each length and VDS
#[derive(Clone, Debug)]
pub struct MosTable {
    pub path:    String,
    pub device:  Device,
    pub corner:  String,
    pub lengths: Vec<f64>,
    pub vds:     Vec<f64>,
    pub curves:  Vec<Vec<MosRow>>,
}

impl MosTable {
    pub fn curve(&self, length_index: usize, vds_index: usize) -> &[MosRow] {
        &self.curves[length_index * self.vds.len() + vds_index]
    }
}

/// The npn13G2 table: VBE of one unit and of eight over current and temperature
#[derive(Clone, Debug)]
pub struct NpnTable {
    pub path:         String,
    pub corner:       String,
    pub temperatures: Vec<f64>,
    pub currents:     Vec<f64>,
    pub rows:         Vec<NpnRow>,
}

impl NpnTable {
    pub fn row(&self, temperature_index: usize, current_index: usize) -> &NpnRow {
        &self.rows[temperature_index * self.currents.len() + current_index]
    }
}

// ============================================================================
// Paths
// ============================================================================

pub fn mos_path(root: &Path, device: Device, corner: &str) -> PathBuf {
    root.join(device.name()).join(format!("{corner}.csv"))
}

pub fn npn_path(root: &Path, corner: &str) -> PathBuf {
    root.join(NPN_DEVICE).join(format!("{corner}.csv"))
}

// ============================================================================
// Writer
// ============================================================================

fn header_text(header: &Header, columns: &str) -> String {
    let mut text = format!("# {}\n", header.generator);
    let mut entries = vec![
        ("kit".to_string(), KIT.to_string()),
        ("device".to_string(), header.device.clone()),
        ("corner".to_string(), header.corner.clone()),
    ];
    entries.extend(header.notes.iter().cloned());
    let width = entries.iter().map(|(key, _)| key.len()).max().unwrap_or(0);
    for (key, value) in entries {
        text.push_str(&format!("# {key:width$} = {value}\n"));
    }
    text.push_str(columns);
    text.push('\n');
    text
}

fn write_text(path: &Path, text: &str) -> Result<(), TableError> {
    let fail = |error: std::io::Error| TableError::Write { path: path.display().to_string(), message: error.to_string() };
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent).map_err(fail)?;
    }
    fs::write(path, text).map_err(fail)
}

pub fn write_mos(path: &Path, header: &Header, rows: &[MosRow]) -> Result<(), TableError> {
    let mut text = header_text(header, MOS_COLUMNS);
    for row in rows {
        text.push_str(&format!(
            "{},{},{},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e},{:.6e}\n",
            row.length_um, row.vds, row.vgs, row.id_per_width, row.gm_id, row.gm_gds, row.cgg_width, row.cgd_width, row.ft
        ));
    }
    write_text(path, &text)
}

pub fn write_npn(path: &Path, header: &Header, rows: &[NpnRow]) -> Result<(), TableError> {
    let mut text = header_text(header, NPN_COLUMNS);
    for row in rows {
        text.push_str(&format!(
            "{},{:.6e},{:.7e},{:.7e},{:.7e}\n",
            row.celsius, row.current, row.vbe_one, row.vbe_eight, row.dvbe
        ));
    }
    write_text(path, &text)
}

// ============================================================================
// Reader
// ============================================================================

/// Header checks and numeric rows with their line numbers
fn read_rows(path: &Path, device: &str, corner: &str, columns: &str) -> Result<Vec<(usize, Vec<f64>)>, TableError> {
    let shown = path.display().to_string();
    let text = fs::read_to_string(path).map_err(|error| TableError::Read { path: shown.clone(), message: error.to_string() })?;
    let header = |line: usize, message: String| TableError::Header { path: shown.clone(), line, message };
    let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line));

    // Key lines
    let mut kit_seen = None;
    let mut device_seen = None;
    let mut corner_seen = None;
    let mut column_line = None;
    for (number, line) in lines.by_ref() {
        let Some(comment) = line.strip_prefix('#') else {
            column_line = Some((number, line));
            break;
        };
        let Some((key, value)) = comment.split_once('=') else {
            continue;
        };
        let value = value.trim().to_string();
        match key.trim() {
            "kit"    => kit_seen = Some((number, value)),
            "device" => device_seen = Some((number, value)),
            "corner" => corner_seen = Some((number, value)),
            _        => {}
        }
    }
    for (key, seen, wanted) in [("kit", &kit_seen, KIT), ("device", &device_seen, device), ("corner", &corner_seen, corner)] {
        match seen {
            None => return Err(header(1, format!("names no {key}"))),
            Some((number, value)) if value != wanted => {
                return Err(header(*number, format!("names {key} {value}, not {wanted}")))
            }
            Some(_) => {}
        }
    }
    let Some((number, line)) = column_line else {
        return Err(header(text.lines().count().max(1), "has no column line".to_string()));
    };
    if line.trim() != columns {
        return Err(header(number, format!("columns are {:?}, not {columns:?}", line.trim())));
    }

    // Numeric rows
    let width = columns.split(',').count();
    let mut rows = Vec::new();
    for (number, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let garbled = |message: String| TableError::Garbled { path: shown.clone(), line: number, message };
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != width {
            return Err(garbled(format!("{} fields where the columns give {width}", fields.len())));
        }
        let mut values = Vec::with_capacity(width);
        for field in fields {
            match field.parse::<f64>() {
                Ok(value) if value.is_finite() => values.push(value),
                _ => return Err(garbled(format!("{field:?} is not a finite number"))),
            }
        }
        rows.push((number, values));
    }
    if rows.is_empty() {
        return Err(TableError::Grid { path: shown, message: "holds no rows".to_string() });
    }
    Ok(rows)
}

/// The keys of consecutive rows must rise, the first differing key upwards.
fn check_order(path: &str, keys: &[(usize, Vec<f64>)], names: &[&str]) -> Result<(), TableError> {
    for pair in keys.windows(2) {
        let (_, before) = &pair[0];
        let (line, after) = &pair[1];
        let rises = before
            .iter()
            .zip(after)
            .find(|(first, second)| first != second)
            .is_some_and(|(first, second)| second > first);
        if !rises {
            let describe = |values: &[f64]| {
                names.iter().zip(values).map(|(name, value)| format!("{name} {value}")).collect::<Vec<_>>().join(", ")
            };
            return Err(TableError::OutOfOrder {
                path:    path.to_string(),
                line:    *line,
                message: format!("{} follows {}", describe(after), describe(before)),
            });
        }
    }
    Ok(())
}

fn distinct(values: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut list: Vec<f64> = Vec::new();
    for value in values {
        if !list.contains(&value) {
            list.push(value);
        }
    }
    list
}

impl MosTable {
    pub fn read(path: &Path, device: Device, corner: &str) -> Result<MosTable, TableError> {
        let shown = path.display().to_string();
        let rows = read_rows(path, device.name(), corner, MOS_COLUMNS)?;
        let keys: Vec<(usize, Vec<f64>)> = rows.iter().map(|(line, values)| (*line, values[..3].to_vec())).collect();
        check_order(&shown, &keys, &["l", "vds", "vgs"])?;

        // Measured columns
        let names = ["id/w", "gm/id", "gm/gds", "cgg/w", "cgd/w", "ft"];
        let mut parsed = Vec::with_capacity(rows.len());
        for (line, values) in &rows {
            if let Some(index) = (3..9).find(|index| values[*index] <= 0.0) {
                return Err(TableError::Garbled {
                    path:    shown.clone(),
                    line:    *line,
                    message: format!("{} is {}, and it must be positive", names[index - 3], values[index]),
                });
            }
            parsed.push(MosRow {
                line:         *line,
                length_um:    values[0],
                vds:          values[1],
                vgs:          values[2],
                id_per_width: values[3],
                gm_id:        values[4],
                gm_gds:       values[5],
                cgg_width:    values[6],
                cgd_width:    values[7],
                ft:           values[8],
            });
        }

        // Rectangular grid
        let lengths = distinct(parsed.iter().map(|row| row.length_um));
        let vds = distinct(parsed.iter().map(|row| row.vds));
        let mut curves = Vec::with_capacity(lengths.len() * vds.len());
        for length in &lengths {
            for drain in &vds {
                let curve: Vec<MosRow> =
                    parsed.iter().filter(|row| row.length_um == *length && row.vds == *drain).cloned().collect();
                if curve.len() < 2 {
                    return Err(TableError::Grid {
                        path:    shown.clone(),
                        message: format!("l {length} um, vds {drain} V has {} rows; every length needs every VDS, each over two VGS or more", curve.len()),
                    });
                }
                curves.push(curve);
            }
        }
        check_steps(&shown, &curves)?;
        Ok(MosTable { path: shown, device, corner: corner.to_string(), lengths, vds, curves })
    }
}

/// VGS step between two rows, in microvolts
fn step_microvolts(before: &MosRow, after: &MosRow) -> i64 {
    ((after.vgs - before.vgs) * 1e6).round() as i64
}

/// Every step inside a curve must be the table's step, the one most rows take.
fn check_steps(path: &str, curves: &[Vec<MosRow>]) -> Result<(), TableError> {
    let mut counts: Vec<(i64, usize)> = Vec::new();
    for pair in curves.iter().flat_map(|curve| curve.windows(2)) {
        let step = step_microvolts(&pair[0], &pair[1]);
        match counts.iter_mut().find(|(known, _)| *known == step) {
            Some((_, count)) => *count += 1,
            None => counts.push((step, 1)),
        }
    }
    let Some(&(table_step, _)) = counts.iter().max_by(|first, second| first.1.cmp(&second.1).then(second.0.cmp(&first.0)))
    else {
        return Ok(());
    };
    for pair in curves.iter().flat_map(|curve| curve.windows(2)) {
        let (before, after) = (&pair[0], &pair[1]);
        if step_microvolts(before, after) != table_step {
            return Err(TableError::Step {
                path:    path.to_string(),
                line:    after.line,
                message: format!(
                    "curve l {} um, vds {} V steps from vgs {} V to {} V, where the table's step is {} V",
                    after.length_um,
                    after.vds,
                    before.vgs,
                    after.vgs,
                    table_step as f64 / 1e6
                ),
            });
        }
    }
    Ok(())
}

impl NpnTable {
    pub fn read(path: &Path, corner: &str) -> Result<NpnTable, TableError> {
        let shown = path.display().to_string();
        let rows = read_rows(path, NPN_DEVICE, corner, NPN_COLUMNS)?;
        let keys: Vec<(usize, Vec<f64>)> = rows.iter().map(|(line, values)| (*line, values[..2].to_vec())).collect();
        check_order(&shown, &keys, &["t", "i"])?;
        let rows: Vec<NpnRow> = rows
            .into_iter()
            .map(|(line, values)| NpnRow {
                line,
                celsius:   values[0],
                current:   values[1],
                vbe_one:   values[2],
                vbe_eight: values[3],
                dvbe:      values[4],
            })
            .collect();
        if let Some(row) = rows.iter().find(|row| row.current <= 0.0) {
            return Err(TableError::Garbled { path: shown, line: row.line, message: format!("current {} A must be positive", row.current) });
        }

        // Rectangular grid
        let temperatures = distinct(rows.iter().map(|row| row.celsius));
        let currents: Vec<f64> = rows.iter().filter(|row| row.celsius == temperatures[0]).map(|row| row.current).collect();
        if rows.len() != temperatures.len() * currents.len() {
            return Err(TableError::Grid {
                path:    shown,
                message: format!("{} rows where {} temperatures of {} currents need {}", rows.len(), temperatures.len(), currents.len(), temperatures.len() * currents.len()),
            });
        }
        if let Some((_, row)) = rows.iter().enumerate().find(|(index, row)| row.current != currents[index % currents.len()]) {
            return Err(TableError::Grid {
                path:    shown,
                message: format!("line {}: every temperature needs the same currents as the first", row.line),
            });
        }
        if temperatures.len() < 2 || currents.len() < 2 {
            return Err(TableError::Grid { path: shown, message: "needs two temperatures and two currents or more".to_string() });
        }
        Ok(NpnTable { path: shown, corner: corner.to_string(), temperatures, currents, rows })
    }
}
