// ----------------------------------------------------------------------------
// spice/mod.rs    ngspice runner and result reader
// ----------------------------------------------------------------------------

mod error;
mod output;
pub mod runner;

pub use error::SpiceError;
pub use output::Measures;
pub use runner::{run, Deck, Runner};
