//! Primitives: the pieces precision analog cells are made of. Each draws its shapes and adds its
//! devices to the cell's netlist in the same call.

pub mod isrc;
pub mod mos;
