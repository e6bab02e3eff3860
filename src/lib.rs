//! eisen-loom layout compiler

pub mod cell;
pub mod dac;
pub mod error;
pub mod gds;
pub mod geom;
pub mod lef;
pub mod lin;
pub mod netlist;
pub mod ngspice;
pub mod passive;
pub mod prim;
pub mod sizing;
pub mod tech;
pub mod tiler;
pub mod views;

pub use error::{Error, Result};
