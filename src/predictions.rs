// ----------------------------------------------------------------------------
// predictions.rs    Sizer predictions against ngspice on the schematic
// ----------------------------------------------------------------------------

use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::sizing::predict::Condition;
use crate::sizing::write::significant;
use crate::sizing::Figure;

// Largest share of the predicted magnitude by which ngspice may differ
const TOLERANCE: f64 = 0.25;

const PREDICTION_COLUMNS: &str = "key,value,unit,figure,corner,vdd,iload,cload,samples";
const SIMULATED_COLUMNS:  &str = "figure,corner,vdd,iload,cload,other,samples,value";

const SECTION:    &str = "Sizer predictions not within 25 % of ngspice on the schematic";
const ROW_PREFIX: &str = "kaldo:prediction:";
const CLOSING:    &str = "Not a sign-off.";
const STOPPED:    &str = "SIGNOFF ERROR: ";

// ============================================================================
// Errors
// ============================================================================

/// A file that cannot be read, or a line of it that does not parse
#[derive(Debug)]
pub struct PredictionError {
    pub path:    String,
    pub line:    Option<(usize, String)>,
    pub message: String,
}

impl fmt::Display for PredictionError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match &self.line {
            Some((number, text)) => write!(formatter, "{}, line {number}: {} in \"{text}\"", self.path, self.message),
            None                 => write!(formatter, "{}: {}", self.path, self.message),
        }
    }
}

impl std::error::Error for PredictionError {}

fn file_error(path: &str, message: String) -> PredictionError {
    PredictionError { path: path.to_string(), line: None, message }
}

fn read(path: &Path) -> Result<String, PredictionError> {
    fs::read_to_string(path).map_err(|error| file_error(&path.display().to_string(), format!("cannot read: {error}")))
}

/// One numbered line of a file, for fields and messages
#[derive(Clone, Copy)]
struct Line<'a> {
    path:   &'a str,
    number: usize,
    text:   &'a str,
}

impl Line<'_> {
    fn fail(&self, message: String) -> PredictionError {
        PredictionError { path: self.path.to_string(), line: Some((self.number, self.text.to_string())), message }
    }

    fn number(&self, name: &str, field: &str) -> Result<f64, PredictionError> {
        match field.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _                              => Err(self.fail(format!("{name} {field:?} is not a finite number"))),
        }
    }

    fn not_negative(&self, name: &str, field: &str) -> Result<f64, PredictionError> {
        let value = self.number(name, field)?;
        if value < 0.0 {
            return Err(self.fail(format!("{name} {field} is negative")));
        }
        Ok(value)
    }

    fn count(&self, name: &str, field: &str) -> Result<u32, PredictionError> {
        field.parse::<u32>().map_err(|_| self.fail(format!("{name} {field:?} is not a count")))
    }

    fn word(&self, name: &str, field: &str) -> Result<String, PredictionError> {
        if !is_word(field) {
            return Err(self.fail(format!("{name} {field:?} is not a lower-case word")));
        }
        Ok(field.to_string())
    }

    fn figure(&self, field: &str) -> Result<String, PredictionError> {
        match field.split_once('.') {
            Some((bench, name)) if is_word(bench) && is_name(name) => Ok(field.to_string()),
            _ => Err(self.fail(format!("figure {field:?} is not BENCH.NAME"))),
        }
    }

    /// vdd, iload and cload of a condition, from their fields
    fn condition(&self, corner: &str, vdd: &str, iload: &str, cload: &str) -> Result<Condition, PredictionError> {
        let vdd = self.number("vdd", vdd)?;
        if vdd <= 0.0 {
            return Err(self.fail(format!("vdd {vdd} is not above 0")));
        }
        Ok(Condition {
            corner: self.word("corner", corner)?,
            vdd,
            iload:  self.not_negative("iload", iload)?,
            cload:  self.not_negative("cload", cload)?,
        })
    }
}

fn is_word(text: &str) -> bool {
    !text.is_empty() && text.chars().all(|character| character.is_ascii_lowercase() || character.is_ascii_digit() || character == '_')
}

fn is_name(text: &str) -> bool {
    text.chars().next().is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && text.chars().all(|character| character.is_ascii_alphanumeric() || character == '_')
}

/// The rows of a comma-separated file: comment lines, the column line, and
/// rows of as many fields
fn rows<'a>(path: &'a str, text: &'a str, columns: &str) -> Result<Vec<(Line<'a>, Vec<&'a str>)>, PredictionError> {
    let mut lines = text.lines().enumerate().map(|(index, text)| Line { path, number: index + 1, text }).skip_while(|line| line.text.starts_with('#'));
    match lines.next() {
        Some(line) if line.text == columns => {}
        Some(line)                         => return Err(line.fail(format!("the column line {columns} is expected"))),
        None                               => return Err(file_error(path, format!("has no column line {columns}"))),
    }
    let width = columns.split(',').count();
    lines
        .map(|line| {
            let fields: Vec<&str> = line.text.split(',').collect();
            if fields.len() != width {
                return Err(line.fail(format!("{} fields where {columns} has {width}", fields.len())));
            }
            Ok((line, fields))
        })
        .collect()
}

fn banner(name: &str, description: &str, about: &[&str]) -> String {
    let rule = format!("# {}\n", "-".repeat(76));
    let mut out = format!("{rule}# {name}    {description}\n{rule}");
    for line in about {
        out.push_str(&format!("# {line}\n"));
    }
    out
}

/// A current or capacitance as the files write it: 0, or in exponent form
fn exponent(value: f64) -> String {
    if value == 0.0 {
        "0".to_string()
    } else {
        format!("{value:e}")
    }
}

fn same(one: f64, other: f64) -> bool {
    one == other || (one - other).abs() <= 1e-9 * one.abs().max(other.abs())
}

fn same_condition(one: &Condition, other: &Condition) -> bool {
    one.corner == other.corner && same(one.vdd, other.vdd) && same(one.iload, other.iload) && same(one.cload, other.cload)
}

// ============================================================================
// Predictions file
// ============================================================================

/// One prediction with the bench figure and condition that repeat it
#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    pub key:     String,
    pub value:   f64,
    pub unit:    String,
    pub figure:  String,
    pub at:      Condition,
    pub samples: u32,
}

/// The predictions file that kaldo size writes beside the record
pub fn predictions_file(name: &str, figures: &[Figure]) -> String {
    let mut out = banner(
        name,
        "Sizer predictions and the runs that repeat them",
        &[
            "Written by kaldo size and read by kaldo predictions. One line for each",
            "prediction that ngspice repeats on the schematic: its key on",
            "signoff/pending, the predicted value in the unit of the bench figure,",
            "that unit, the bench figure, and the corner, vdd in V, iload in A and",
            "cload, the load capacitance added, in F. With samples above 0, the value",
            "is 3 sigma over the mean of the figure over that many mismatch samples,",
            "in %.",
        ],
    );
    out.push_str(PREDICTION_COLUMNS);
    out.push('\n');
    for figure in figures {
        if let Some(check) = &figure.check {
            let at = &check.at;
            out.push_str(&format!(
                "{},{},{},{},{},{},{},{},{}\n",
                check.key,
                figure.value * check.scale,
                check.unit,
                check.figure,
                at.corner,
                at.vdd,
                exponent(at.iload),
                exponent(at.cload),
                check.samples
            ));
        }
    }
    out
}

pub fn parse_predictions(path: &str, text: &str) -> Result<Vec<Prediction>, PredictionError> {
    let mut predictions: Vec<Prediction> = Vec::new();
    for (line, fields) in rows(path, text, PREDICTION_COLUMNS)? {
        let [key, value, unit, figure, corner, vdd, iload, cload, samples] = fields[..] else { unreachable!("rows gives nine fields") };
        if unit.is_empty() || unit.contains(' ') {
            return Err(line.fail(format!("unit {unit:?} is empty or holds a space")));
        }
        let prediction = Prediction {
            key:     line.word("key", key)?,
            value:   line.number("value", value)?,
            unit:    unit.to_string(),
            figure:  line.figure(figure)?,
            at:      line.condition(corner, vdd, iload, cload)?,
            samples: line.count("samples", samples)?,
        };
        if predictions.iter().any(|other| other.key == prediction.key) {
            return Err(line.fail(format!("key {} is given twice", prediction.key)));
        }
        predictions.push(prediction);
    }
    if predictions.is_empty() {
        return Err(file_error(path, "holds no predictions".to_string()));
    }
    Ok(predictions)
}

pub fn read_predictions(path: &Path) -> Result<Vec<Prediction>, PredictionError> {
    parse_predictions(&path.display().to_string(), &read(path)?)
}

// ============================================================================
// Simulated file
// ============================================================================

/// One figure of one run, as signoff sim printed it
#[derive(Clone, Debug, PartialEq)]
pub struct Simulated {
    pub figure:  String,
    pub at:      Condition,
    pub other:   String,
    pub samples: u32,
    pub value:   f64,
}

pub fn simulated_file(name: &str, figures: &[Simulated]) -> String {
    let mut out = banner(
        name,
        "Figures that signoff sim printed for the predictions",
        &[
            "Written by kaldo predictions collect and read by kaldo predictions",
            "compare. One line for each figure of each run: the bench figure, the",
            "run's corner, vdd in V, iload in A and cload in F, the other parameters",
            "that signoff printed for the run, the number of mismatch samples, and",
            "the value. With samples above 0, the value is the sigma over the mean",
            "that signoff's row printed.",
        ],
    );
    out.push_str(SIMULATED_COLUMNS);
    out.push('\n');
    for figure in figures {
        let at = &figure.at;
        out.push_str(&format!(
            "{},{},{},{},{},{},{},{}\n",
            figure.figure,
            at.corner,
            at.vdd,
            exponent(at.iload),
            exponent(at.cload),
            figure.other,
            figure.samples,
            figure.value
        ));
    }
    out
}

pub fn parse_simulated(path: &str, text: &str) -> Result<Vec<Simulated>, PredictionError> {
    let mut figures: Vec<(usize, Simulated)> = Vec::new();
    for (line, fields) in rows(path, text, SIMULATED_COLUMNS)? {
        let [figure, corner, vdd, iload, cload, other, samples, value] = fields[..] else { unreachable!("rows gives eight fields") };
        if !other.is_empty() {
            for token in other.split(' ') {
                parameter(&line, token)?;
            }
        }
        let simulated = Simulated {
            figure:  line.figure(figure)?,
            at:      line.condition(corner, vdd, iload, cload)?,
            other:   other.to_string(),
            samples: line.count("samples", samples)?,
            value:   line.number("value", value)?,
        };
        let twice = figures.iter().find(|(_, known)| {
            known.figure == simulated.figure && same_condition(&known.at, &simulated.at) && known.other == simulated.other && known.samples == simulated.samples
        });
        if let Some((first, _)) = twice {
            return Err(line.fail(format!("{} at this condition is given on line {first} too", simulated.figure)));
        }
        figures.push((line.number, simulated));
    }
    Ok(figures.into_iter().map(|(_, simulated)| simulated).collect())
}

pub fn read_simulated(path: &Path) -> Result<Vec<Simulated>, PredictionError> {
    parse_simulated(&path.display().to_string(), &read(path)?)
}

/// One NAME=NUMBER parameter
fn parameter<'a>(line: &Line, token: &'a str) -> Result<(&'a str, f64), PredictionError> {
    match token.split_once('=') {
        Some((name, value)) if is_name(name) => Ok((name, line.number(name, value)?)),
        _ => Err(line.fail(format!("{token:?} is not NAME=NUMBER"))),
    }
}

// ============================================================================
// Runs
// ============================================================================

/// One signoff sim run: a bench at a condition, with the most samples that
/// a prediction there asks for
#[derive(Clone, Debug, PartialEq)]
pub struct Run {
    pub name:    String,
    pub bench:   String,
    pub at:      Condition,
    pub samples: u32,
}

pub fn runs(predictions: &[Prediction]) -> Vec<Run> {
    let mut runs: Vec<Run> = Vec::new();
    for prediction in predictions {
        let bench = prediction.figure.split_once('.').map_or(prediction.figure.as_str(), |(bench, _)| bench);
        match runs.iter_mut().find(|run| run.bench == bench && same_condition(&run.at, &prediction.at)) {
            Some(run) => run.samples = run.samples.max(prediction.samples),
            None      => runs.push(Run {
                name:    format!("{:02}-{bench}-{}", runs.len() + 1, prediction.at.corner),
                bench:   bench.to_string(),
                at:      prediction.at.clone(),
                samples: prediction.samples,
            }),
        }
    }
    runs
}

/// The runs, one a line: name, bench, corner, samples and the --at options
pub fn runs_file(runs: &[Run]) -> String {
    runs.iter()
        .map(|run| {
            format!(
                "{} {} {} {} --at vdd={} --at iload={} --at cload={}\n",
                run.name,
                run.bench,
                run.at.corner,
                run.samples,
                run.at.vdd,
                exponent(run.at.iload),
                exponent(run.at.cload)
            )
        })
        .collect()
}

pub fn parse_runs(path: &str, text: &str) -> Result<Vec<Run>, PredictionError> {
    let mut runs: Vec<Run> = Vec::new();
    for (index, text) in text.lines().enumerate() {
        let line = Line { path, number: index + 1, text };
        let tokens: Vec<&str> = text.split(' ').collect();
        let [name, bench, corner, samples, "--at", vdd, "--at", iload, "--at", cload] = tokens[..] else {
            return Err(line.fail("not NAME BENCH CORNER SAMPLES --at vdd=V --at iload=I --at cload=C".to_string()));
        };
        let value = |token: &str, key: &str| match token.split_once('=') {
            Some((name, value)) if name == key => Ok(value.to_string()),
            _                                  => Err(line.fail(format!("{token:?} is not {key}=NUMBER"))),
        };
        let run = Run {
            name:    run_name(&line, name)?,
            bench:   line.word("bench", bench)?,
            at:      line.condition(corner, &value(vdd, "vdd")?, &value(iload, "iload")?, &value(cload, "cload")?)?,
            samples: line.count("samples", samples)?,
        };
        if runs.iter().any(|other| other.name == run.name) {
            return Err(line.fail(format!("run {} is given twice", run.name)));
        }
        runs.push(run);
    }
    if runs.is_empty() {
        return Err(file_error(path, "lists no runs".to_string()));
    }
    Ok(runs)
}

fn run_name(line: &Line, name: &str) -> Result<String, PredictionError> {
    if name.is_empty() || !name.chars().all(|character| character.is_ascii_alphanumeric() || character == '-' || character == '_') {
        return Err(line.fail(format!("run name {name:?} is not letters, digits, - and _")));
    }
    Ok(name.to_string())
}

// ============================================================================
// Collecting signoff sim output
// ============================================================================

/// The figures of the runs, and what signoff said of runs that failed and
/// rows it did not measure
#[derive(Debug, Default)]
pub struct Collected {
    pub figures: Vec<Simulated>,
    pub notes:   Vec<String>,
}

#[derive(Deserialize)]
struct ConfigText {
    include: Option<Include>,
    #[serde(default)]
    spec:    Vec<SpecText>,
}

#[derive(Deserialize)]
#[serde(untagged)]
enum Include {
    One(String),
    Many(Vec<String>),
}

#[derive(Deserialize)]
struct SpecText {
    name:   String,
    figure: Option<String>,
}

/// Row names and figures of a signoff configuration and the files it
/// includes, whose paths are from the project's root as signoff reads them
pub fn row_figures(config: &Path) -> Result<Vec<(String, String)>, PredictionError> {
    let mut pending = vec![config.to_path_buf()];
    let mut seen: Vec<PathBuf> = Vec::new();
    let mut figures = Vec::new();
    while let Some(path) = pending.pop() {
        if seen.contains(&path) {
            continue;
        }
        let shown = path.display().to_string();
        let parsed: ConfigText = toml::from_str(&read(&path)?).map_err(|error| file_error(&shown, error.to_string()))?;
        for row in parsed.spec {
            if let Some(figure) = row.figure {
                figures.push((row.name, figure));
            }
        }
        match parsed.include {
            Some(Include::One(include))   => pending.push(PathBuf::from(include)),
            Some(Include::Many(includes)) => pending.extend(includes.into_iter().map(PathBuf::from)),
            None                          => {}
        }
        seen.push(path);
    }
    Ok(figures)
}

/// Reads the output of each run, NAME.out beside the list of runs.
pub fn collect(runs_path: &Path, config: &Path) -> Result<Collected, PredictionError> {
    let runs = parse_runs(&runs_path.display().to_string(), &read(runs_path)?)?;
    let rows = row_figures(config)?;
    let folder = runs_path.parent().unwrap_or(Path::new("."));
    let mut collected = Collected::default();
    for run in &runs {
        let path = folder.join(format!("{}.out", run.name));
        let one = collect_run(&path.display().to_string(), &read(&path)?, run, &rows)?;
        collected.figures.extend(one.figures);
        collected.notes.extend(one.notes);
    }
    Ok(collected)
}

/// The figures in what signoff sim printed for one run. Run lines are
/// `BENCH CORNER NAME=VALUE ...[ mismatch]: FIGURE=VALUE, ...` or a
/// failure; row lines are `row NAME, STATUS: ...`; the last line is
/// signoff's closing line.
pub fn collect_run(path: &str, text: &str, run: &Run, rows: &[(String, String)]) -> Result<Collected, PredictionError> {
    let mut collected = Collected::default();
    let mut closed = false;
    for (index, text) in text.lines().enumerate() {
        let line = Line { path, number: index + 1, text };
        if closed {
            return Err(line.fail("a line after signoff's closing line".to_string()));
        }
        if let Some(message) = text.strip_prefix(STOPPED) {
            return Err(line.fail(format!("signoff stopped: {message}")));
        } else if text.starts_with(CLOSING) {
            closed = true;
        } else if let Some(row) = text.strip_prefix("row ") {
            row_line(&line, row, run, rows, &mut collected)?;
        } else {
            run_line(&line, run, &mut collected)?;
        }
    }
    if !closed {
        return Err(file_error(path, format!("ends without signoff's closing line \"{CLOSING} ...\"")));
    }
    Ok(collected)
}

/// The other parameters of a run as printed, after checking its corner
/// and that vdd, iload and cload are the run's own
fn run_parameters(line: &Line, corner: &str, tokens: &[&str], run: &Run) -> Result<String, PredictionError> {
    if corner != run.at.corner {
        return Err(line.fail(format!("corner {corner} where the run is at {}", run.at.corner)));
    }
    let mut named = (None, None, None);
    let mut other = Vec::new();
    for token in tokens {
        let (name, value) = parameter(line, token)?;
        match name {
            "vdd"   => named.0 = Some(value),
            "iload" => named.1 = Some(value),
            "cload" => named.2 = Some(value),
            _       => other.push(*token),
        }
    }
    let (Some(vdd), Some(iload), Some(cload)) = named else {
        return Err(line.fail("vdd, iload and cload are not all named".to_string()));
    };
    if !same_condition(&Condition { corner: corner.to_string(), vdd, iload, cload }, &run.at) {
        return Err(line.fail(format!("vdd {vdd}, iload {iload} and cload {cload} are not the run's {}", condition_text(&run.at, 0))));
    }
    Ok(other.join(" "))
}

fn run_line(line: &Line, run: &Run, collected: &mut Collected) -> Result<(), PredictionError> {
    let Some((head, body)) = line.text.split_once(": ") else {
        return Err(line.fail("not a run line, a row line or signoff's closing line".to_string()));
    };
    let mut tokens: Vec<&str> = head.split(' ').collect();
    let mismatch = tokens.last() == Some(&"mismatch");
    if mismatch {
        tokens.pop();
    }
    let [bench, corner, parameters @ ..] = &tokens[..] else {
        return Err(line.fail("no bench and corner before the colon".to_string()));
    };
    if *bench != run.bench {
        return Err(line.fail(format!("bench {bench} where the run is of {}", run.bench)));
    }
    let other = run_parameters(line, corner, parameters, run)?;
    let starts_with_figure = body.split_once('=').is_some_and(|(name, _)| is_name(name));
    if !starts_with_figure {
        collected.notes.push(format!("{bench} at {}{}: {body}", condition_text(&run.at, 0), others_text(&other)));
        return Ok(());
    }
    for item in body.split(", ") {
        let Some((name, value)) = item.split_once('=').filter(|(name, _)| is_name(name)) else {
            return Err(line.fail(format!("{item:?} is not FIGURE=VALUE")));
        };
        if mismatch {
            spread(line, name, value)?;
        } else {
            collected.figures.push(Simulated {
                figure:  format!("{bench}.{name}"),
                at:      run.at.clone(),
                other:   other.clone(),
                samples: 0,
                value:   line.number(name, value)?,
            });
        }
    }
    Ok(())
}

/// A mismatch summary, one value or LEAST..GREATEST(sigma SIGMA); the
/// sampled figures are read from the rows, which give sigma over the mean
fn spread(line: &Line, name: &str, value: &str) -> Result<(), PredictionError> {
    if let Some((range, sigma)) = value.split_once("(sigma ") {
        let (least, greatest) = range.split_once("..").ok_or_else(|| line.fail(format!("{name} {value:?} is not LEAST..GREATEST(sigma SIGMA)")))?;
        line.number(name, least)?;
        line.number(name, greatest)?;
        let sigma = sigma.strip_suffix(')').ok_or_else(|| line.fail(format!("{name} {value:?} does not close its sigma")))?;
        line.number(name, sigma)?;
    } else {
        line.number(name, value)?;
    }
    Ok(())
}

/// `NAME, STATUS: VALUE UNIT (LIMIT) at WHERE[, STATISTIC of N samples][; N values from A to B]`,
/// or `NAME, not measured: REASON`
fn row_line(line: &Line, row: &str, run: &Run, rows: &[(String, String)], collected: &mut Collected) -> Result<(), PredictionError> {
    let Some((name, rest)) = row.split_once(", ") else {
        return Err(line.fail("a row line without a comma after the row's name".to_string()));
    };
    let Some((status, rest)) = rest.split_once(": ") else {
        return Err(line.fail("a row line without a status".to_string()));
    };
    if status == "not measured" {
        collected.notes.push(format!("row {name} at {}: not measured: {rest}", condition_text(&run.at, 0)));
        return Ok(());
    }
    let mut words = rest.splitn(3, ' ');
    let (Some(value), Some(_unit), Some(rest)) = (words.next(), words.next(), words.next()) else {
        return Err(line.fail("a row's status without VALUE UNIT (LIMIT) at WHERE".to_string()));
    };
    let value = line.number(name, value)?;
    let Some((_, place)) = rest.strip_prefix('(').and_then(|rest| rest.split_once(") at ")) else {
        return Err(line.fail("a row's value without (LIMIT) at WHERE".to_string()));
    };
    let place = match place.split_once("; ") {
        Some((place, values)) => {
            let words: Vec<&str> = values.split(' ').collect();
            let [count, "values", "from", least, "to", greatest] = words[..] else {
                return Err(line.fail(format!("{values:?} is not N values from A to B")));
            };
            line.count("values", count)?;
            line.number("least", least)?;
            line.number("greatest", greatest)?;
            place
        }
        None => place,
    };
    let (place, statistic) = match place.split_once(", ") {
        Some((place, statistic)) => {
            let words: Vec<&str> = statistic.split(' ').collect();
            let [kind, "of", samples, "samples"] = words[..] else {
                return Err(line.fail(format!("{statistic:?} is not STATISTIC of N samples")));
            };
            (place, Some((kind, line.count("samples", samples)?)))
        }
        None => (place, None),
    };
    let tokens: Vec<&str> = place.split(' ').collect();
    let [corner, parameters @ ..] = &tokens[..] else {
        return Err(line.fail("a row's place without a corner".to_string()));
    };
    let other = run_parameters(line, corner, parameters, run)?;
    if let Some(("sigma/mean", samples)) = statistic {
        let Some((_, figure)) = rows.iter().find(|(row, _)| row == name) else {
            return Err(line.fail(format!("row {name} is in no [[spec]] of the configuration")));
        };
        collected.figures.push(Simulated { figure: figure.clone(), at: run.at.clone(), other, samples, value });
    }
    Ok(())
}

// ============================================================================
// Comparison
// ============================================================================

/// What ngspice gave for one prediction: a figure within 25 % or apart,
/// none, or several that differ in another parameter of the run
#[derive(Clone, Debug, PartialEq)]
pub enum Verdict {
    Within(f64),
    Apart(f64),
    NotSimulated,
    Several(Vec<String>),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub prediction: Prediction,
    pub verdict:    Verdict,
}

/// Judges each prediction against the one simulated figure at its
/// condition. A sampled figure is compared as 3 sigma over the mean, in %.
pub fn compare(predictions: &[Prediction], simulated: &[Simulated]) -> Vec<Comparison> {
    predictions
        .iter()
        .map(|prediction| {
            let found: Vec<&Simulated> = simulated
                .iter()
                .filter(|figure| figure.figure == prediction.figure && figure.samples == prediction.samples && same_condition(&figure.at, &prediction.at))
                .collect();
            let verdict = match found[..] {
                [] => Verdict::NotSimulated,
                [one] => {
                    let value = if prediction.samples > 0 { 3.0 * one.value * 100.0 } else { one.value };
                    if (value - prediction.value).abs() > TOLERANCE * prediction.value.abs() {
                        Verdict::Apart(value)
                    } else {
                        Verdict::Within(value)
                    }
                }
                _ => Verdict::Several(found.iter().map(|figure| figure.other.clone()).collect()),
            };
            Comparison { prediction: prediction.clone(), verdict }
        })
        .collect()
}

/// Supply, load and added capacitance, as the sizer describes a case
pub fn condition_text(at: &Condition, samples: u32) -> String {
    let mut text = format!("{}, {} V, {}, {} pF added", at.corner, significant(at.vdd), current_text(at.iload), significant(at.cload * 1e12));
    if samples > 0 {
        text.push_str(&format!(", {samples} mismatch samples"));
    }
    text
}

fn current_text(current: f64) -> String {
    if current == 0.0 {
        return "0 A".to_string();
    }
    let prefixes = [("m", 1e-3), ("u", 1e-6), ("n", 1e-9)];
    match prefixes.iter().find(|(_, scale)| current.abs() >= *scale) {
        Some((prefix, scale)) => format!("{} {prefix}A", significant(current / scale)),
        None                  => format!("{} A", significant(current)),
    }
}

fn others_text(other: &str) -> String {
    if other.is_empty() {
        String::new()
    } else {
        format!(", {other}")
    }
}

fn quantity(value: f64, unit: &str) -> String {
    format!("{} {unit}", significant(value))
}

/// The comparison as a printed table
pub fn table(comparisons: &[Comparison]) -> String {
    let cells: Vec<[String; 6]> = comparisons
        .iter()
        .map(|comparison| {
            let prediction = &comparison.prediction;
            let (simulated, ratio, verdict) = match &comparison.verdict {
                Verdict::Within(value)   => (quantity(*value, &prediction.unit), significant(value / prediction.value), "within 25 %".to_string()),
                Verdict::Apart(value)    => (quantity(*value, &prediction.unit), significant(value / prediction.value), "MISS".to_string()),
                Verdict::NotSimulated    => ("-".to_string(), "-".to_string(), "not simulated".to_string()),
                Verdict::Several(_)      => ("-".to_string(), "-".to_string(), "not compared".to_string()),
            };
            [prediction.key.clone(), condition_text(&prediction.at, prediction.samples), quantity(prediction.value, &prediction.unit), simulated, ratio, verdict]
        })
        .collect();
    let titles = ["Key", "Condition", "Predicted", "Simulated", "Ratio", "Verdict"];
    let widths: Vec<usize> = (0..titles.len()).map(|column| cells.iter().map(|row| row[column].len()).chain([titles[column].len()]).max().unwrap_or(0)).collect();

    // Key and condition to the left, numbers to the right
    let line = |row: [&str; 6]| {
        let mut text = String::new();
        for (column, (cell, width)) in row.iter().zip(&widths).enumerate() {
            text.push_str(&match column {
                0 | 1 => format!("{cell:<width$}  "),
                5     => format!("{cell}\n"),
                _     => format!("{cell:>width$}  "),
            });
        }
        text
    };
    let mut out = format!("Sizer predictions against ngspice on the schematic\n\n{}", line(titles));
    for row in &cells {
        out.push_str(&line([&row[0], &row[1], &row[2], &row[3], &row[4], &row[5]]));
    }
    out
}

/// The pending row of a prediction not shown within 25 %
fn pending_reason(comparison: &Comparison) -> Option<String> {
    let prediction = &comparison.prediction;
    let at = condition_text(&prediction.at, prediction.samples);
    let predicted = quantity(prediction.value, &prediction.unit);
    match &comparison.verdict {
        Verdict::Within(_)       => None,
        Verdict::Apart(value)    => Some(format!("predicted {predicted}, ngspice {} at {at}; more than 25 % apart", quantity(*value, &prediction.unit))),
        Verdict::NotSimulated    => Some(format!("predicted {predicted} at {at}; not simulated: signoff printed no {} there", prediction.figure)),
        Verdict::Several(others) => Some(format!(
            "predicted {predicted} at {at}; not compared: signoff printed {} values of {} there, at {}",
            others.len(),
            prediction.figure,
            others.join("; ")
        )),
    }
}

/// Pending with the predictions' section rewritten: a row for each
/// prediction more than 25 % from ngspice or not simulated. The section is
/// found by its ruled title; the rest of the file is kept as it is.
pub fn rewrite_pending(path: &str, text: &str, comparisons: &[Comparison]) -> Result<String, PredictionError> {
    let rule = format!("# {}", "=".repeat(76));
    let title = format!("# {SECTION}");
    let lines: Vec<&str> = text.split_inclusive('\n').collect();
    let bare = |index: usize| lines.get(index).map(|line| line.trim_end_matches('\n'));
    let starts: Vec<usize> = (0..lines.len())
        .filter(|&index| bare(index) == Some(rule.as_str()) && bare(index + 1) == Some(title.as_str()) && bare(index + 2) == Some(rule.as_str()))
        .collect();
    let start = match starts[..] {
        [start] => start,
        []      => return Err(file_error(path, format!("has no section headed \"{SECTION}\""))),
        _       => return Err(file_error(path, format!("has the section \"{SECTION}\" more than once"))),
    };
    let body = start + 3;
    let end = (body..lines.len()).find(|&index| bare(index) == Some(rule.as_str()));
    if end.is_none() && !text.ends_with('\n') {
        return Err(file_error(path, "does not end with a new line".to_string()));
    }

    let rows: Vec<(String, String)> = comparisons.iter().filter_map(|comparison| pending_reason(comparison).map(|reason| (format!("{ROW_PREFIX}{}", comparison.prediction.key), reason))).collect();
    let width = rows.iter().map(|(key, _)| key.len()).max().unwrap_or(0) + 2;
    let mut out: String = lines[..body].concat();
    out.push('\n');
    for (key, reason) in &rows {
        out.push_str(&format!("{key:<width$}{reason}\n"));
    }
    if let Some(end) = end {
        if !rows.is_empty() {
            out.push('\n');
        }
        out.push_str(&lines[end..].concat());
    }
    Ok(out)
}

/// What one comparison printed and could not judge
#[derive(Debug)]
pub struct Checked {
    pub table:    String,
    pub unjudged: Vec<String>,
}

/// Compares the files, rewrites the pending list and gives the table and
/// the keys that had no simulated figure
pub fn check(predictions: &Path, simulated: &Path, pending: &Path) -> Result<Checked, PredictionError> {
    let comparisons = compare(&read_predictions(predictions)?, &read_simulated(simulated)?);
    let shown = pending.display().to_string();
    let rewritten = rewrite_pending(&shown, &read(pending)?, &comparisons)?;
    fs::write(pending, rewritten).map_err(|error| file_error(&shown, format!("cannot write: {error}")))?;
    Ok(Checked {
        table:    table(&comparisons),
        unjudged: comparisons
            .iter()
            .filter(|comparison| matches!(comparison.verdict, Verdict::NotSimulated | Verdict::Several(_)))
            .map(|comparison| comparison.prediction.key.clone())
            .collect(),
    })
}
