//! Matched pairs

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::prim::matched::{Role, Rows};
use crate::prim::pattern::{self, Pattern, Placement};
use crate::prim::ring::RingKind;
use crate::tech::Device;

pub const PORTS: [&str; 6] = ["da", "db", "ga", "gb", "s", "b"];

#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub device: Device,
    pub w_finger_nm: i64,
    pub l_nm: i64,
    /// Two-finger units per device
    pub units: u32,
    pub pattern: Pattern,
    pub dummies: u32,
    pub ring: Option<RingKind>,
}

impl Pair {
    /// Abab a unit off centre
    pub fn placement(&self) -> Result<Placement> {
        if self.pattern == Pattern::Abab {
            return pattern::place(self.pattern, self.units, self.units);
        }
        let placement = pattern::place_centred(self.pattern, self.units, self.units);
        if placement.is_err() && self.units % 2 == 1 && pattern::centring(self.units, self.units).is_empty() {
            // Both counts odd, no pattern
            return Err(Error::Value(format!(
                "{} does not centre {} units of each device, nor does any pattern; take an even count of units, or abab, which interdigitates them a unit apart",
                self.pattern.name(),
                self.units
            )));
        }
        placement
    }
}

pub fn pair(name: &str, spec: &Pair, generator: &str) -> Result<Cell> {
    let placement = spec.placement()?;
    let mut cell = Cell::new(name, &PORTS, generator);
    let rows = Rows {
        device: spec.device,
        w_finger_nm: spec.w_finger_nm,
        l_nm: spec.l_nm,
        source: "s".into(),
        bulk: "b".into(),
        dummies: spec.dummies,
        a: Role { device: "M1".into(), gate: "ga".into(), drain: "da".into() },
        b: Role { device: "M2".into(), gate: "gb".into(), drain: "db".into() },
        ring: spec.ring,
    };
    rows.draw(&mut cell, &placement)?;
    cell.normalize();
    cell.check()?;
    Ok(cell)
}
