//! Primitives

pub mod contact;
pub mod isrc;
pub mod logic;
pub mod matched;
pub mod mim;
pub mod mirror;
pub mod mos;
pub mod pair;
pub mod pattern;
pub mod ring;
pub mod string;
