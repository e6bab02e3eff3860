//! isrc_cas: the cascoded unit current source of txdac8 (architecture, section 2.1).
//!
//! Current source M1 (gate vbn, source vss) under cascode M2 (gate vcn); the output is M2's drain.
//! Both share one diffusion strip of width W: tap | vss column | M1 | shared node x | M2 | out
//! column. M1's gate pad is on top (vbn), M2's at the bottom (vcn), so the two gate nets never
//! meet. A contacted p+ tap on vss sits inside the cell (latch-up rule LU.2, design-review R6)
//! and is joined to the source column on met1. Ports: out vbn vcn vss.

use crate::cell::{Cell, PinUse};
use crate::error::{Error, Result};
use crate::prim::mos::{Col, Gate, Side, Stack, TapSide};
use crate::tech::{self, Device};

pub const NAME: &str = "isrc_cas";
pub const PORTS: [&str; 4] = ["out", "vbn", "vcn", "vss"];

/// Sizes of the unit source, nm. M1 and M2 share W.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct IsrcSize {
    pub w_nm: i64,
    pub l1_nm: i64,
    pub l2_nm: i64,
}

/// The cell with its shapes, pins and netlist.
pub fn isrc_cas(device: Device, size: IsrcSize) -> Result<Cell> {
    let mut cell = Cell::new(NAME, &PORTS, "prim isrc");
    let stack = Stack {
        device,
        w_nm: size.w_nm,
        bulk: "vss".into(),
        cols: vec![Col::Contact("vss".into()), Col::Shared("x".into()), Col::Contact("out".into())],
        gates: vec![
            Gate { dev: "M1".into(), l_nm: size.l1_nm, net: "vbn".into(), pad: Side::Top },
            Gate { dev: "M2".into(), l_nm: size.l2_nm, net: "vcn".into(), pad: Side::Bottom },
        ],
        tap: Some(TapSide::Left),
    };
    let d = stack.draw(&mut cell)?;
    let src = d.col_met1[0].ok_or_else(|| Error::Layout("source column not contacted".into()))?;
    let drn = d.col_met1[2].ok_or_else(|| Error::Layout("drain column not contacted".into()))?;
    let tap = d.tap_met1.ok_or_else(|| Error::Layout("no tap".into()))?;
    // Tap to source on met1: one block over both columns.
    let vss = tap.union(&src);
    cell.add(tech::MET1, vss);
    let pad = |net: &str| d.pads.iter().find(|p| p.0 == net).map(|p| p.2).ok_or_else(|| Error::Layout(format!("no pad for {}", net)));
    let (vbn, vcn) = (pad("vbn")?, pad("vcn")?);
    cell.pin("out", tech::MET1, drn, PinUse::Analog)?;
    cell.pin("vbn", tech::MET1, vbn, PinUse::Analog)?;
    cell.pin("vcn", tech::MET1, vcn, PinUse::Analog)?;
    cell.pin("vss", tech::MET1, vss, PinUse::Ground)?;
    cell.normalize();
    cell.check()?;
    Ok(cell)
}
