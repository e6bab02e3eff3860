//! Gradient study

use crate::error::{Error, Result};
use crate::lin::{linearity, Linearity, UNARY_SEGMENTS};
use crate::tiler::order::{Placement, Segment};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Gradient {
    /// Linear, left to right
    X,
    /// Linear, bottom to top
    Y,
    /// Linear, lower left to upper right
    Diagonal,
    /// Quadratic, lowest at centre
    Bowl,
}

pub const GRADIENTS: [Gradient; 4] = [Gradient::X, Gradient::Y, Gradient::Diagonal, Gradient::Bowl];

/// Spread, fraction of unit current
pub const SPAN: f64 = 0.01;

impl Gradient {
    pub fn name(&self) -> &'static str {
        match self {
            Gradient::X => "x",
            Gradient::Y => "y",
            Gradient::Diagonal => "diagonal",
            Gradient::Bowl => "bowl",
        }
    }

    fn shape(&self, placement: &Placement, x: f64, y: f64) -> f64 {
        match self {
            Gradient::X => x,
            Gradient::Y => y,
            Gradient::Diagonal => {
                let width = (placement.cols - 1) as f64 * placement.pitch.0 as f64;
                let height = (placement.rows - 1) as f64 * placement.pitch.1 as f64;
                (x * width + y * height) / width.hypot(height)
            }
            Gradient::Bowl => x * x + y * y,
        }
    }
}

/// Place currents, 1 plus gradient
pub fn unit_currents(placement: &Placement, gradient: Gradient, span: f64) -> Result<Vec<Vec<f64>>> {
    if !span.is_finite() || span < 0.0 {
        return Err(Error::Value(format!("span {}: zero or above", span)));
    }
    let raw: Vec<Vec<f64>> = (0..placement.rows)
        .map(|row| {
            (0..placement.cols)
                .map(|col| {
                    let (x, y) = placement.centre(row, col);
                    gradient.shape(placement, x, y)
                })
                .collect()
        })
        .collect();
    let low = raw.iter().flatten().copied().fold(f64::INFINITY, f64::min);
    let high = raw.iter().flatten().copied().fold(f64::NEG_INFINITY, f64::max);
    if high - low <= 0.0 {
        return Err(Error::Value(format!("gradient {} is flat over a {} x {} array", gradient.name(), placement.rows, placement.cols)));
    }
    Ok(raw.iter().map(|row| row.iter().map(|value| 1.0 + span * (value - low) / (high - low)).collect()).collect())
}

/// Segment currents, u1 and bit 0 first
pub fn segment_currents(placement: &Placement, units: &[Vec<f64>]) -> (Vec<f64>, Vec<f64>) {
    let sum = |segment: Segment| placement.places(segment).iter().map(|(row, col)| units[*row as usize][*col as usize]).sum::<f64>();
    let unary = (1..=UNARY_SEGMENTS as u32).map(|k| sum(Segment::Unary(k))).collect();
    let bits = placement.outs.iter().filter(|segment| matches!(segment, Segment::Binary(_))).count() as u32;
    let binary = (0..bits).map(|bit| sum(Segment::Binary(bit))).collect();
    (unary, binary)
}

pub fn linearity_under(placement: &Placement, gradient: Gradient, span: f64) -> Result<Linearity> {
    let units = unit_currents(placement, gradient, span)?;
    let (unary, binary) = segment_currents(placement, &units);
    let dac = placement.dac.as_ref().ok_or_else(|| Error::Value("the study reads segmented placements only".into()))?;
    linearity(&dac.levels(&unary, &binary)?)
}
