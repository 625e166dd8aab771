// ----------------------------------------------------------------------------
// lib.rs    KALDO library root
// ----------------------------------------------------------------------------

pub mod cells;
pub mod devices;
pub mod gmid;
pub mod layout;
pub mod limits;
pub mod netlist;
pub mod predictions;
pub mod record;
pub mod second_figures;
pub mod sizing;
pub mod spice;
