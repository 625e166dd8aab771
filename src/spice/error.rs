// ----------------------------------------------------------------------------
// spice/error.rs    failures of one ngspice run
// ----------------------------------------------------------------------------

use std::fmt;
use std::io;
use std::path::PathBuf;
use std::process::ExitStatus;

/// Failures of one run
#[derive(Debug)]
pub enum SpiceError {
    Seed       { run_dir: PathBuf, seed: u32 },
    Folder     { run_dir: PathBuf, action: &'static str, source: io::Error },
    Kit        { run_dir: PathBuf, path: PathBuf, source: io::Error },
    Launch     { run_dir: PathBuf, program: PathBuf, source: io::Error },
    Status     { run_dir: PathBuf, status: ExitStatus, first_error: Option<String> },
    Reported   { run_dir: PathBuf, lines: Vec<String> },
    NonFinite  { run_dir: PathBuf, name: String, text: String },
    Unparsable { run_dir: PathBuf, name: String, text: String },
    Missing    { run_dir: PathBuf, names: Vec<String> },
}

// ---------- Messages

impl fmt::Display for SpiceError {
    fn fmt(&self, formatter: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SpiceError::Seed { run_dir, seed } => write!(
                formatter,
                "seed {seed} for run folder {} is outside 1 to {}, the range ngspice accepts",
                run_dir.display(),
                i32::MAX
            ),
            SpiceError::Folder { run_dir, action, source } => write!(
                formatter,
                "could not {action} in run folder {}: {source}",
                run_dir.display()
            ),
            SpiceError::Kit { run_dir, path, source } => write!(
                formatter,
                "could not read the kit file {} for run folder {}: {source}",
                path.display(),
                run_dir.display()
            ),
            SpiceError::Launch { run_dir, program, source } => write!(
                formatter,
                "could not start {} in run folder {}: {source}",
                program.display(),
                run_dir.display()
            ),
            SpiceError::Status { run_dir, status, first_error } => {
                write!(formatter, "ngspice ended with {status} in run folder {}", run_dir.display())?;
                match first_error {
                    Some(line) => write!(formatter, "; first error: {line}"),
                    None => Ok(()),
                }
            }
            SpiceError::Reported { run_dir, lines } => write!(
                formatter,
                "ngspice printed {} error line(s) in run folder {}; first: {}",
                lines.len(),
                run_dir.display(),
                lines.first().map_or("", String::as_str)
            ),
            SpiceError::NonFinite { run_dir, name, text } => write!(
                formatter,
                "ngspice printed the non-finite value {name} = {text} in run folder {}",
                run_dir.display()
            ),
            SpiceError::Unparsable { run_dir, name, text } => write!(
                formatter,
                "ngspice printed {name} = {text:?}, which is not a number, in run folder {}",
                run_dir.display()
            ),
            SpiceError::Missing { run_dir, names } => write!(
                formatter,
                "ngspice did not print {} in run folder {}",
                names.join(", "),
                run_dir.display()
            ),
        }
    }
}

impl std::error::Error for SpiceError {
    fn source(&self) -> Option<&(dyn std::error::Error + 'static)> {
        match self {
            SpiceError::Folder { source, .. }
            | SpiceError::Kit { source, .. }
            | SpiceError::Launch { source, .. } => Some(source),
            _ => None,
        }
    }
}
