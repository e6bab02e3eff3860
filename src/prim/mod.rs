//! Primitives

pub mod isrc;
pub mod mos;
