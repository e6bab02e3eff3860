//! txdac8 compiler

pub mod interface;
