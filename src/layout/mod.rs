// ----------------------------------------------------------------------------
// layout/mod.rs    Layout machinery shared by the drawn cells
// ----------------------------------------------------------------------------

pub mod block;
pub mod channels;
pub mod gds;
pub mod geometry;
pub mod guard_ring;
pub mod lef;
pub mod pcell;
pub mod rows;
pub mod rules;
