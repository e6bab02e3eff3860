//! txdac8 compiler

pub mod dig_bench;
pub mod interface;
