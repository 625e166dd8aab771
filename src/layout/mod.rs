// ----------------------------------------------------------------------------
// layout/mod.rs    Layout generation for ldo12 cells
// ----------------------------------------------------------------------------

pub mod bgr_core;
pub mod gds;
pub mod geometry;
pub mod guard_ring;
pub mod lef;
pub mod pcell;
pub mod rules;
