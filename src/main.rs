// ----------------------------------------------------------------------------
// main.rs    kaldo command line
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand, ValueEnum};

use kaldo::cells::{bandgap, bgr_core, ldo12};
use kaldo::gmid::{sweep, Plan};
use kaldo::layout::{gds, lef, pcell, rows};
use kaldo::limits::{self, Corner};
use kaldo::netlist;
use kaldo::predictions;
use kaldo::record::Record;
use kaldo::second_figures::{self, Inputs};
use kaldo::sizing;
use kaldo::spice::Runner;

#[derive(Parser)]
#[command(name = "kaldo", about = "Sizes, draws and signs off the ldo12 regulator on IHP SG13G2")]
struct Arguments {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Writes the netlist, GDS and LEF of every drawn cell from the sizing record
    Generate {
        record: PathBuf,
        #[arg(long, default_value = "build")]
        build: PathBuf,
        #[arg(long, default_value = "klayout/pcells.py")]
        pcells: PathBuf,
    },
    /// Sizes ldo12 by equations from the design targets, the limits and the tables
    Size {
        spec: PathBuf,
        #[arg(long, default_value = "signoff/ldo12.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/gmid")]
        tables: PathBuf,
        #[arg(long, default_value = "designs/ldo12.toml")]
        out: PathBuf,
        /// The predictions that ngspice repeats, with their conditions
        #[arg(long, default_value = "build/sizing/predictions.csv")]
        predictions: PathBuf,
    },
    /// Compares the sizer's predictions with ngspice on the schematic
    Predictions {
        #[command(subcommand)]
        step: Step,
    },
    /// Compares bandgap figures with hand figures from the studies and the record, each within 1 %
    SecondFigures {
        /// What signoff sim printed for bandgap_dc at tt, 2.5 V
        #[arg(long)]
        dc: PathBuf,
        /// What signoff sim printed for bandgap_temp at tt
        #[arg(long)]
        temp: PathBuf,
        #[arg(long, default_value = "build/studies/ratio.out")]
        ratio: PathBuf,
        #[arg(long, default_value = "build/studies/rppd_unit.out")]
        rppd: PathBuf,
        #[arg(long, default_value = "designs/ldo12.toml")]
        record: PathBuf,
    },
    /// Sweeps the kit's devices at the corners of the limits and writes the gm/ID and npn13G2 tables
    Tables {
        #[arg(long, default_value = "signoff/ldo12.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/gmid")]
        out: PathBuf,
        #[arg(long, value_enum, default_value_t = Grid::Full)]
        grid: Grid,
        /// Only these corners (all by default)
        #[arg(long = "corner")]
        corners: Vec<String>,
        /// Times one load a corner against one load a length instead
        #[arg(long)]
        bench: bool,
    },
}

#[derive(Subcommand)]
enum Step {
    /// Lists the signoff sim runs that the predictions need, one a line
    Runs { predictions: PathBuf },
    /// Reads what signoff sim printed for each run, NAME.out beside the list
    Collect {
        runs: PathBuf,
        #[arg(long, default_value = "signoff/ldo12.toml")]
        config: PathBuf,
        #[arg(long)]
        out: PathBuf,
    },
    /// Prints the comparison and rewrites the predictions' section of pending
    Compare {
        predictions: PathBuf,
        simulated: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
    },
}

#[derive(Clone, Copy, ValueEnum)]
enum Grid {
    Full,
    Small,
}

fn folder(build: &Path, name: &str) -> Result<PathBuf, String> {
    let path = build.join(name);
    fs::create_dir_all(&path).map_err(|error| format!("cannot create {}: {error}", path.display()))?;
    Ok(path)
}

fn generate(record_path: &Path, build: &Path, pcells: &Path) -> Result<(), String> {
    let record = Record::load(record_path).map_err(|error| error.to_string())?;
    let list = bgr_core::devices(&record.bgr_core).map_err(|error| error.to_string())?;

    // Netlist
    let spice = folder(build, "spice")?.join(format!("{}.spice", list.cell));
    fs::write(&spice, netlist::file(&list)?).map_err(|error| format!("cannot write {}: {error}", spice.display()))?;

    // Device cells, placement and routing
    let cells = pcell::draw(&list, pcells, &folder(build, "pcells")?)?;
    let cell = bgr_core::draw(&list, &cells.cells)?;
    let gds_path = folder(build, "gds")?.join(format!("{}.gds", list.cell));
    gds::write(&cell, &cells.library, &gds_path)?;
    let lef_path = folder(build, "lef")?.join(format!("{}.lef", list.cell));
    lef::write(&cell, &list.ports, &["VSS"], &cell.metals(), record_path, &lef_path)?;
    println!("kaldo: wrote {}, {} and {}", spice.display(), gds_path.display(), lef_path.display());

    // Bandgap around the core, its device cells drawn with the core's in one run
    let reference = bandgap::devices(&record, &list).map_err(|error| error.to_string())?;
    let reference_spice = folder(build, "spice")?.join(format!("{}.spice", reference.cell));
    write(&reference_spice, &netlist::hierarchy(&reference.cell, &[list.clone(), reference.clone()])?)?;
    let mut kinds = rows::unit_kinds(&reference);
    kinds.extend(list.devices.iter().map(|device| device.kind.clone()));
    let reference_cells = pcell::draw_kinds(&reference.cell, &kinds, pcells, &folder(build, "pcells")?)?;
    let drawn = bandgap::draw(&reference, &reference_cells.cells, &cell)?;
    let core_library = gds::library(&cell, &reference_cells.library)?;
    let reference_gds = folder(build, "gds")?.join(format!("{}.gds", reference.cell));
    gds::write(&drawn, &core_library, &reference_gds)?;
    let reference_lef = folder(build, "lef")?.join(format!("{}.lef", reference.cell));
    let mut blocked = drawn.metals();
    blocked.extend(cell.metals());
    blocked.sort();
    blocked.dedup();
    lef::write(&drawn, &reference.ports, &["VSS"], &blocked, record_path, &reference_lef)?;
    println!("kaldo: wrote {}, {} and {}", reference_spice.display(), reference_gds.display(), reference_lef.display());

    // Regulator netlist, schematic only
    let cells = ldo12::hierarchy(&record).map_err(|error| error.to_string())?;
    let top = folder(build, "spice")?.join("ldo12.spice");
    write(&top, &netlist::hierarchy("ldo12", &cells)?)?;
    println!("kaldo: wrote {}", top.display());
    Ok(())
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    fs::write(path, text).map_err(|error| format!("cannot write {}: {error}", path.display()))
}

fn file_name(path: &Path) -> String {
    path.file_name().map_or_else(|| path.display().to_string(), |name| name.to_string_lossy().to_string())
}

fn size(spec: &Path, limits: &Path, tables: &Path, out: &Path, compared: &Path) -> Result<(), String> {
    let outcome = sizing::run(spec, limits, tables).map_err(|error| error.to_string())?;
    print!("{}", outcome.report);
    if let Some(missed) = outcome.missed {
        return Err(missed.to_string());
    }
    if !outcome.unmet.is_empty() {
        println!("\nUnmet, from stretch or own rows: {}", outcome.unmet.join(", "));
    }
    write(out, &outcome.record)?;
    write(compared, &predictions::predictions_file(&file_name(compared), &outcome.figures))?;
    println!("kaldo: wrote {}", out.display());
    Ok(())
}

fn prediction_runs(path: &Path) -> Result<(), String> {
    let listed = predictions::read_predictions(path).map_err(|error| error.to_string())?;
    print!("{}", predictions::runs_file(&predictions::runs(&listed)));
    Ok(())
}

fn collect(runs: &Path, config: &Path, out: &Path) -> Result<(), String> {
    let collected = predictions::collect(runs, config).map_err(|error| error.to_string())?;
    for note in &collected.notes {
        println!("kaldo: signoff on {note}");
    }
    write(out, &predictions::simulated_file(&file_name(out), &collected.figures))?;
    println!("kaldo: wrote {} figures to {}", collected.figures.len(), out.display());
    Ok(())
}

fn compare(listed: &Path, simulated: &Path, pending: &Path) -> Result<(), String> {
    let checked = predictions::check(listed, simulated, pending).map_err(|error| error.to_string())?;
    print!("{}", checked.table);
    println!("kaldo: wrote {}", pending.display());
    if !checked.unjudged.is_empty() {
        return Err(format!("{} predictions have no single simulated figure: {}", checked.unjudged.len(), checked.unjudged.join(", ")));
    }
    Ok(())
}

fn second_figures(inputs: &Inputs) -> Result<(), String> {
    let comparisons = second_figures::compare(inputs).map_err(|error| error.to_string())?;
    print!("{}", second_figures::table(&comparisons));
    let missed: Vec<&str> = comparisons.iter().filter(|comparison| !comparison.within()).map(|comparison| comparison.name.as_str()).collect();
    if !missed.is_empty() {
        return Err(format!("more than 1 % from the hand figure: {}", missed.join(", ")));
    }
    Ok(())
}

fn chosen_corners(limits: &Path, names: &[String]) -> Result<Vec<Corner>, String> {
    let corners = limits::corners(limits).map_err(|error| error.to_string())?;
    if let Some(unknown) = names.iter().find(|name| !corners.iter().any(|corner| &corner.name == *name)) {
        return Err(format!("{} has no corner {unknown}", limits.display()));
    }
    Ok(corners.into_iter().filter(|corner| names.is_empty() || names.contains(&corner.name)).collect())
}

fn plan(grid: Grid) -> Plan {
    match grid {
        Grid::Full  => Plan::full(),
        Grid::Small => Plan::small(),
    }
}

fn tables(limits: &Path, out: &Path, grid: Grid, names: &[String]) -> Result<(), String> {
    let corners = chosen_corners(limits, names)?;
    let plan = plan(grid);
    let written = sweep::build(&Runner::new(), &plan, &corners, out).map_err(|error| error.to_string())?;
    for path in &written {
        println!("kaldo: wrote {}", path.display());
    }
    Ok(())
}

fn bench_tables(limits: &Path, out: &Path, grid: Grid, names: &[String]) -> Result<(), String> {
    let corners = chosen_corners(limits, names)?;
    let plan = plan(grid);
    let runner = Runner::new();
    println!("{:<8} {:>16} {:>16} {:>10} {:>8} {:>18}", "corner", "per corner [s]", "per length [s]", "processes", "ratio", "largest deviation");
    let (mut whole, mut split) = (0.0, 0.0);
    for corner in &corners {
        let timing = sweep::benchmark(&runner, &plan, corner, out).map_err(|error| error.to_string())?;
        println!(
            "{:<8} {:>16.2} {:>16.2} {:>10} {:>8.2} {:>18.1e}",
            timing.corner,
            timing.per_corner_s,
            timing.per_length_s,
            timing.per_length_runs,
            timing.per_length_s / timing.per_corner_s,
            timing.largest_deviation
        );
        whole += timing.per_corner_s;
        split += timing.per_length_s;
    }
    println!("ratio = {:.2}", split / whole);
    Ok(())
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    let outcome = match arguments.command {
        Command::Generate { record, build, pcells } => generate(&record, &build, &pcells),
        Command::Size { spec, limits, tables, out, predictions } => size(&spec, &limits, &tables, &out, &predictions),
        Command::Predictions { step: Step::Runs { predictions } } => prediction_runs(&predictions),
        Command::Predictions { step: Step::Collect { runs, config, out } } => collect(&runs, &config, &out),
        Command::Predictions { step: Step::Compare { predictions, simulated, pending } } => compare(&predictions, &simulated, &pending),
        Command::SecondFigures { dc, temp, ratio, rppd, record } => {
            second_figures(&Inputs { dc: &dc, temp: &temp, ratio: &ratio, rppd: &rppd, record: &record })
        }
        Command::Tables { limits, out, grid, corners, bench: true } => bench_tables(&limits, &out, grid, &corners),
        Command::Tables { limits, out, grid, corners, bench: false } => tables(&limits, &out, grid, &corners),
    };
    match outcome {
        Ok(())     => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("kaldo: {error}");
            ExitCode::FAILURE
        }
    }
}
