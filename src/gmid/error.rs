// ----------------------------------------------------------------------------
// gmid/error.rs    Failures of table files and lookups
// ----------------------------------------------------------------------------

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum TableError {
    UnknownDevice { device: String },
    UnknownCorner { corner: String, known: Vec<String> },
    Read          { path: String, message: String },
    Write         { path: String, message: String },
    Header        { path: String, line: usize, message: String },
    Garbled       { path: String, line: usize, message: String },
    OutOfOrder    { path: String, line: usize, message: String },
    Grid          { path: String, message: String },
    OutOfRange    { path: String, quantity: String, value: f64, low: f64, high: f64, unit: &'static str },
    NotMonotonic  { path: String, line: usize, message: String },
    Step          { path: String, line: usize, message: String },
    Sweep         { corner: String, message: String },
}

impl fmt::Display for TableError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            TableError::UnknownDevice { device } => {
                write!(formatter, "no table is built for device {device:?}")
            }
            TableError::UnknownCorner { corner, known } => {
                write!(formatter, "no table is built for corner {corner:?}; the corners are {}", known.join(", "))
            }
            TableError::Read { path, message }  => write!(formatter, "cannot read table {path}: {message}"),
            TableError::Write { path, message } => write!(formatter, "cannot write table {path}: {message}"),
            TableError::Header { path, line, message } => {
                write!(formatter, "table {path}, line {line}: header {message}")
            }
            TableError::Garbled { path, line, message } => write!(formatter, "table {path}, line {line}: {message}"),
            TableError::OutOfOrder { path, line, message } => {
                write!(formatter, "table {path}, line {line}: row out of order, {message}")
            }
            TableError::Grid { path, message } => write!(formatter, "table {path}: {message}"),
            TableError::OutOfRange { path, quantity, value, low, high, unit } => write!(
                formatter,
                "table {path}: {quantity} {value} {unit} is outside the table, which holds {low} {unit} to {high} {unit}"
            ),
            TableError::NotMonotonic { path, line, message } => {
                write!(formatter, "table {path}, line {line}: gm/ID is not monotonic where it was asked for, {message}")
            }
            TableError::Step { path, line, message } => {
                write!(formatter, "table {path}, line {line}: VGS row missing or added inside a curve, {message}")
            }
            TableError::Sweep { corner, message } => write!(formatter, "sweep of corner {corner}: {message}"),
        }
    }
}

impl std::error::Error for TableError {}
