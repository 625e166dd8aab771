// ----------------------------------------------------------------------------
// lib.rs    KALDO library root
// ----------------------------------------------------------------------------

pub mod devices;
pub mod layout;
pub mod netlist;
pub mod record;
pub mod spice;
