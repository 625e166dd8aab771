// ----------------------------------------------------------------------------
// spice/output.rs    figures and error lines in ngspice output
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use super::error::SpiceError;

/// Figures by lower-case name
pub type Measures = BTreeMap<String, f64>;

// ---------- Error lines

/// Lines ngspice marks as errors
pub fn error_lines(text: &str) -> Vec<String> {
    let mut errors: Vec<String> = Vec::new();
    let mut continuing = false;
    for line in text.lines() {
        let trimmed = line.trim();
        if is_error(trimmed) {
            errors.push(trimmed.to_string());
            continuing = true;
            continue;
        }

        // Indented continuation lines
        let indented = line.starts_with(char::is_whitespace) && !trimmed.is_empty();
        match errors.last_mut() {
            Some(error) if continuing && indented => {
                error.push(' ');
                error.push_str(trimmed);
            }
            _ => continuing = false,
        }
    }
    errors
}

fn is_error(line: &str) -> bool {
    let lower = line.trim().to_ascii_lowercase();
    starts_with_error_word(&lower)
        || lower.contains("error:")
        || lower.contains("fatal")
        || lower.contains("simulation interrupted")
        || lower.contains("simulation(s) aborted")
        || lower.contains("no such command")
        || is_failed_measure(&lower)
}

// A node named `error` in a voltage table, or a figure `error = 1`, must not
// count, so the word has to be followed by punctuation or by another word.
fn starts_with_error_word(lower: &str) -> bool {
    let Some(rest) = lower.strip_prefix("error") else {
        return false;
    };
    match rest.chars().next() {
        Some(':' | ',' | '!') => true,
        Some(' ') => rest[1..].starts_with(|letter: char| letter.is_ascii_alphabetic()),
        _ => false,
    }
}

fn is_failed_measure(lower: &str) -> bool {
    (lower.starts_with("meas") || lower.starts_with(".meas"))
        && (lower.ends_with("failed") || lower.ends_with("failed!"))
}

// ---------- Figures

/// Figures and expected-name checks
pub fn read(stdout: &str, expect: &[&str], run_dir: &Path) -> Result<Measures, SpiceError> {
    let mut measures   = Measures::new();
    let mut unreadable = BTreeMap::new();

    // Latest print wins
    for (name, text) in stdout.lines().filter_map(figure) {
        match text.parse::<f64>() {
            Ok(value) if value.is_finite() => {
                unreadable.remove(&name);
                measures.insert(name, value);
            }
            Ok(_) => {
                return Err(SpiceError::NonFinite {
                    run_dir: run_dir.to_path_buf(),
                    name,
                    text: text.to_string(),
                })
            }
            Err(_) => {
                measures.remove(&name);
                unreadable.insert(name, text.to_string());
            }
        }
    }

    // Expected names
    let mut missing = Vec::new();
    for name in expect {
        let key = name.to_ascii_lowercase();
        if measures.contains_key(&key) {
            continue;
        }
        if let Some(text) = unreadable.remove(&key) {
            return Err(SpiceError::Unparsable { run_dir: run_dir.to_path_buf(), name: key, text });
        }
        missing.push(key);
    }
    if missing.is_empty() {
        Ok(measures)
    } else {
        Err(SpiceError::Missing { run_dir: run_dir.to_path_buf(), names: missing })
    }
}

// Measure lines carry extra fields after the value, as in `x = 1e-09 at= 2e-09`;
// only the first word after `=` is the figure.
fn figure(line: &str) -> Option<(String, &str)> {
    let (name, value) = line.split_once('=')?;
    let name = name.trim();
    if name.is_empty() || name.contains(char::is_whitespace) {
        return None;
    }
    let text = value.split_whitespace().next().unwrap_or("");
    Some((name.to_ascii_lowercase(), text))
}

// ---------- Tests

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_echo_print_and_measure_lines() {
        let stdout = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\
                      vb = 0.8\n\
                      v(b) = 8.000000e-01\n\
                      VCROSS              =  5.1e-01 at=  1.2e-09\n\
                      w                   =  1.443954e-09 targ=  2.15e-09 trig=  7.06e-10\n";
        let measures = read(stdout, &["vb", "v(b)", "vcross", "W"], Path::new("here"));
        let measures = measures.expect("all figures are present");
        assert_eq!(measures.get("vb"), Some(&0.8));
        assert_eq!(measures.get("v(b)"), Some(&0.8));
        assert_eq!(measures.get("vcross"), Some(&0.51));
        assert_eq!(measures.get("w"), Some(&1.443954e-09));
        assert!(!measures.contains_key("doing analysis at temp"));
    }

    #[test]
    fn marks_ngspice_error_texts() {
        let marked = [
            "Error on line 4 or its substitute:",
            "Error: unknown subckt: xm1 b b 0 0 sg13_hv_nmoz w=1u l=1u",
            "ERROR, library file nosuchfile.lib not found",
            "ERROR: fatal error in ngspice, exit(1)",
            "Error opening osdi lib \"psp103.osdi\": No such file or directory!",
            "Error: measure  x  when(WHEN) : out of interval",
            " meas tran x when v(b)=100 failed!",
            " .meas tran x when v(b)=100 failed!",
            "\tmeasure 'bad2'  failed",
            "    Simulation interrupted due to error!",
            "op simulation(s) aborted",
            "frobnicate: no such command available in ngspice",
        ];
        let clean = [
            "error                                    0",
            "error = 1.5",
            "error_offset = 2e-3",
            "Warning: singular matrix:  check node c",
            "Note: Starting dynamic gmin stepping",
        ];
        for line in marked {
            assert!(is_error(line), "{line}");
        }
        for line in clean {
            assert!(!is_error(line), "{line}");
        }
    }

    #[test]
    fn joins_indented_error_details() {
        let stderr = "warning, can't find model 'foo' from line\n\
                      \x20   r2 b 0 foo\n\
                      Error on line 4 or its substitute:\n\
                      \x20 r2 b 0 foo\n\
                      \x20 unknown parameter (foo) \n\
                      \x20   Simulation interrupted due to error!\n\
                      \n\
                      \x20 r3 c 0 1k\n";
        assert_eq!(
            error_lines(stderr),
            [
                "Error on line 4 or its substitute: r2 b 0 foo unknown parameter (foo)",
                "Simulation interrupted due to error!",
            ]
        );
    }
}
