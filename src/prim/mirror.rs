//! Ratioed current mirrors

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::prim::matched::{Role, Rows};
use crate::prim::pattern::{self, Pattern, Placement};
use crate::prim::ring::RingKind;
use crate::tech::Device;

#[derive(Debug, Clone, PartialEq)]
pub struct Mirror {
    pub device: Device,
    pub w_finger_nm: i64,
    pub l_nm: i64,
    /// Input and output units
    pub ratio: (u32, u32),
    pub pattern: Pattern,
    pub dummies: u32,
    pub ring: Option<RingKind>,
}

impl Mirror {
    pub fn rail(&self) -> &'static str {
        if self.device.in_nwell() { "vdd" } else { "vss" }
    }

    pub fn placement(&self) -> Result<Placement> {
        pattern::place_centred(self.pattern, self.ratio.0, self.ratio.1)
    }
}

pub fn mirror(name: &str, spec: &Mirror, generator: &str) -> Result<Cell> {
    let placement = spec.placement()?;
    let rail = spec.rail();
    let mut cell = Cell::new(name, &["in", "out", rail], generator);
    let rows = Rows {
        device: spec.device,
        w_finger_nm: spec.w_finger_nm,
        l_nm: spec.l_nm,
        source: rail.into(),
        bulk: rail.into(),
        dummies: spec.dummies,
        a: Role { device: "M1".into(), gate: "in".into(), drain: "in".into() },
        b: Role { device: "M2".into(), gate: "in".into(), drain: "out".into() },
        ring: spec.ring,
    };
    rows.draw(&mut cell, &placement)?;
    cell.normalize();
    cell.check()?;
    Ok(cell)
}

pub fn clm_error_pct(vin_v: f64, vout_v: f64, rout_ohm: f64, iout_a: f64) -> Result<f64> {
    if !(rout_ohm.is_finite() && rout_ohm > 0.0 && iout_a.is_finite() && iout_a > 0.0 && vin_v.is_finite() && vout_v.is_finite()) {
        return Err(Error::Value(format!("rout {} ohm and iout {} A must be positive, the voltages finite", rout_ohm, iout_a)));
    }
    let delta = (vout_v - vin_v) / rout_ohm;
    if delta >= iout_a {
        return Err(Error::Value(format!("a drop of {} V over {} ohm takes all of {} A", vout_v - vin_v, rout_ohm, iout_a)));
    }
    Ok(100.0 * delta / (iout_a - delta))
}
