//! Tiler

pub mod array;
pub mod order;
pub mod study;
