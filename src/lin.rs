//! Linearity from segment currents

use crate::error::{Error, Result};

/// DAC, top 4 bits unary
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Segmented {
    pub bits: u32,
}

pub const UNARY_SEGMENTS: usize = 15;
pub const UNARY_BITS: u32 = 4;

impl Segmented {
    pub fn new(bits: u32) -> Result<Segmented> {
        if !(UNARY_BITS..=16).contains(&bits) {
            return Err(Error::Value(format!("{} bits: from {} to 16", bits, UNARY_BITS)));
        }
        Ok(Segmented { bits })
    }

    pub fn binary_bits(&self) -> u32 {
        self.bits - UNARY_BITS
    }

    /// Units of one unary segment
    pub fn unary_units(&self) -> u32 {
        1 << self.binary_bits()
    }

    pub fn codes(&self) -> u32 {
        1 << self.bits
    }

    /// Level of each code, u1 and bit 0 first
    pub fn levels(&self, unary: &[f64], binary: &[f64]) -> Result<Vec<f64>> {
        if unary.len() != UNARY_SEGMENTS || binary.len() != self.binary_bits() as usize {
            return Err(Error::Value(format!(
                "{} unary and {} binary currents given, {} and {} wanted",
                unary.len(),
                binary.len(),
                UNARY_SEGMENTS,
                self.binary_bits()
            )));
        }
        if let Some(bad) = unary.iter().chain(binary).find(|value| !value.is_finite()) {
            return Err(Error::Value(format!("segment current {} is not a number", bad)));
        }
        let mut levels = Vec::with_capacity(self.codes() as usize);
        for code in 0..self.codes() {
            let on = (code >> self.binary_bits()) as usize;
            let mut level: f64 = unary[..on].iter().sum();
            for (bit, current) in binary.iter().enumerate() {
                if code >> bit & 1 == 1 {
                    level += current;
                }
            }
            levels.push(level);
        }
        Ok(levels)
    }
}

/// End-point INL and DNL, LSB
#[derive(Debug, Clone, PartialEq)]
pub struct Linearity {
    pub inl: Vec<f64>,
    /// Step from code k to k + 1
    pub dnl: Vec<f64>,
    pub lsb: f64,
}

impl Linearity {
    /// Largest |INL| and its code, lower on a tie
    pub fn inl_max(&self) -> (f64, usize) {
        worst(&self.inl)
    }

    /// Largest |DNL| and the code reached
    pub fn dnl_max(&self) -> (f64, usize) {
        let (value, index) = worst(&self.dnl);
        (value, index + 1)
    }
}

fn worst(values: &[f64]) -> (f64, usize) {
    let mut best = (0.0, 0);
    for (index, value) in values.iter().enumerate() {
        if value.abs() > best.0 {
            best = (value.abs(), index);
        }
    }
    best
}

pub fn linearity(levels: &[f64]) -> Result<Linearity> {
    if levels.len() < 3 {
        return Err(Error::Value(format!("{} levels: at least 3", levels.len())));
    }
    if let Some(bad) = levels.iter().find(|value| !value.is_finite()) {
        return Err(Error::Value(format!("level {} is not a number", bad)));
    }
    let last = levels.len() - 1;
    let lsb = (levels[last] - levels[0]) / last as f64;
    if lsb <= 0.0 || !lsb.is_finite() {
        return Err(Error::Value(format!("full scale {} is not above zero", levels[last] - levels[0])));
    }
    let inl = levels.iter().enumerate().map(|(code, level)| (level - levels[0]) / lsb - code as f64).collect();
    let dnl = levels.windows(2).map(|pair| (pair[1] - pair[0]) / lsb - 1.0).collect();
    Ok(Linearity { inl, dnl, lsb })
}
