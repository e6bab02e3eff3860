//! eisen-loom: a layout compiler for the SKY130 open kit.
//!
//! One description per cell yields its SPICE subcircuit, its GDS layout and its LEF abstract. The
//! shapes and the devices of a cell are made together by the primitives, so that the views cannot
//! disagree (architecture, section 3).

pub mod cell;
pub mod error;
pub mod gds;
pub mod geom;
pub mod lef;
pub mod netlist;
pub mod ngspice;
pub mod prim;
pub mod sizing;
pub mod tech;
pub mod views;

pub use error::{Error, Result};
