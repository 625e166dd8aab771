// ----------------------------------------------------------------------------
// gmid/mod.rs    gm/ID and npn13G2 tables from ngspice sweeps
// ----------------------------------------------------------------------------

pub mod deck;
mod error;
pub mod lookup;
pub mod plan;
pub mod sweep;
pub mod table;

pub use error::TableError;
pub use lookup::{MosPoint, NpnPoint, Tables};
pub use plan::{Device, Plan};
pub use table::{MosTable, NpnTable};
