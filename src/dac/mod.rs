//! txdac8 compiler

pub mod dig;
pub mod dig_bench;
pub mod interface;
pub mod otrim;
pub mod otrim_bench;
