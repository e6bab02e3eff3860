//! txdac8 compiler

pub mod dig;
pub mod interface;
