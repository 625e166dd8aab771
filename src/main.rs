// ----------------------------------------------------------------------------
// main.rs    kaldo command line
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use kaldo::devices;
use kaldo::layout::{bgr_core, gds, lef, pcell};
use kaldo::netlist;
use kaldo::record::Record;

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
}

fn folder(build: &Path, name: &str) -> Result<PathBuf, String> {
    let path = build.join(name);
    fs::create_dir_all(&path).map_err(|error| format!("cannot create {}: {error}", path.display()))?;
    Ok(path)
}

fn generate(record: &Path, build: &Path, pcells: &Path) -> Result<(), String> {
    let record = Record::load(record).map_err(|error| error.to_string())?;
    let list = devices::bgr_core(&record.bgr_core);

    // Netlist
    let spice = folder(build, "spice")?.join(format!("{}.spice", list.cell));
    fs::write(&spice, netlist::file(&list)?).map_err(|error| format!("cannot write {}: {error}", spice.display()))?;

    // Device cells, placement and routing
    let cells = pcell::draw(&list, pcells, &folder(build, "pcells")?)?;
    let cell = bgr_core::build(&list, &cells.cells)?;
    let gds_path = folder(build, "gds")?.join(format!("{}.gds", list.cell));
    gds::write(&cell, &cells.library, &gds_path)?;
    let lef_path = folder(build, "lef")?.join(format!("{}.lef", list.cell));
    lef::write(&cell, &list.ports, &["VSS"], &lef_path)?;

    println!("kaldo: wrote {}, {} and {}", spice.display(), gds_path.display(), lef_path.display());
    Ok(())
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    let outcome = match arguments.command {
        Command::Generate { record, build, pcells } => generate(&record, &build, &pcells),
    };
    match outcome {
        Ok(())     => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("kaldo: {error}");
            ExitCode::FAILURE
        }
    }
}
