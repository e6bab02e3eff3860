//! Cascoded unit current source

use crate::cell::{Cell, PinUse};
use crate::error::{Error, Result};
use crate::geom::Transform;
use crate::netlist::Device as NetDevice;
use crate::prim::mos::{Column, Gate, Side, Stack, TapSide};
use crate::tech::{self, rule, Device};

pub const NAME: &str = "isrc_cas";
pub const PORTS: [&str; 4] = ["out", "vbn", "vcn", "vss"];

/// Shortest L2 holding a licon
pub const L2_MIN_NM: i64 = rule::PAD_MIN;

pub const MAX_TILE: u32 = 18;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct IsrcSize {
    pub w_nm: i64,
    pub l1_nm: i64,
    pub l2_nm: i64,
}

pub fn check_device(device: Device) -> Result<()> {
    if device != Device::Nfet01v8 {
        return Err(Error::Value(format!("{}: isrc_cas is drawn in nfet_01v8 only, with its p+ tap on vss and its size from the nfet_01v8 mismatch fixture; allowed: nfet_01v8", device.short())));
    }
    Ok(())
}

pub fn isrc_cas(device: Device, size: IsrcSize) -> Result<Cell> {
    unit_source(NAME, "prim isrc", device, size)
}

/// Cascoded source of another size
pub fn unit_source(name: &str, generator: &str, device: Device, size: IsrcSize) -> Result<Cell> {
    check_device(device)?;
    if size.l2_nm < L2_MIN_NM {
        return Err(Error::Value(format!("cascode L {} um: at least {} um, so that its pad holds a contact", crate::geom::um(size.l2_nm), crate::geom::um(L2_MIN_NM))));
    }
    let mut cell = Cell::new(name, &PORTS, generator);

    // Stack from tap to out
    let stack = Stack {
        device,
        w_nm: size.w_nm,
        bulk: "vss".into(),
        columns: vec![Column::Contact("vss".into()), Column::Shared("x".into()), Column::Contact("out".into())],
        gates: vec![
            Gate { device: "M1".into(), l_nm: size.l1_nm, net: "vbn".into(), pad: Side::Top },
            Gate { device: "M2".into(), l_nm: size.l2_nm, net: "vcn".into(), pad: Side::Bottom },
        ],
        tap: Some(TapSide::Left),
        strap: true,
    };
    let drawn = stack.draw(&mut cell)?;
    let source = drawn.column_met1[0].ok_or_else(|| Error::Layout("source column not contacted".into()))?;
    let drain = drawn.column_met1[2].ok_or_else(|| Error::Layout("drain column not contacted".into()))?;
    let tap = *drawn.tap_met1.first().ok_or_else(|| Error::Layout("no tap".into()))?;

    // Tap to source
    let vss = tap.union(&source);
    cell.add(tech::MET1, vss);

    // Met1 pins
    let pad = |net: &str| drawn.pads.iter().find(|pad| pad.0 == net).map(|pad| pad.2).ok_or_else(|| Error::Layout(format!("no pad for {}", net)));
    let (vbn, vcn) = (pad("vbn")?, pad("vcn")?);
    cell.pin("out", tech::MET1, drain, PinUse::Analog)?;
    cell.pin("vbn", tech::MET1, vbn, PinUse::Analog)?;
    cell.pin("vcn", tech::MET1, vcn, PinUse::Analog)?;
    cell.pin("vss", tech::MET1, vss, PinUse::Ground)?;

    cell.normalize();
    cell.check()?;
    Ok(cell)
}

/// vbn, vcn, vss joined above
pub fn abutment(unit: &Cell, rows: u32, columns: u32) -> Result<Cell> {
    for (what, count) in [("rows", rows), ("columns", columns)] {
        if count == 0 || count > MAX_TILE {
            return Err(Error::Value(format!("{} {}: from 1 to {}", count, what, MAX_TILE)));
        }
    }
    let bound = unit.bbox().ok_or_else(|| Error::Layout(format!("{}: empty", unit.name)))?;
    let name = format!("{}_{}x{}", unit.name, rows, columns);
    let outs: Vec<String> = (0..rows).flat_map(|row| (0..columns).map(move |column| format!("out_{}_{}", row, column))).collect();
    let mut ports: Vec<&str> = outs.iter().map(|out| out.as_str()).collect();
    ports.extend(["vbn", "vcn", "vss"]);
    let mut cell = Cell::new(&name, &ports, &format!("prim isrc --tile {}x{}", rows, columns));
    cell.netlist.children.push(unit.netlist.clone());

    // Copies and instances
    for row in 0..rows {
        for column in 0..columns {
            let out = format!("out_{}_{}", row, column);
            let shift = Transform::translate(column as i64 * bound.width() - bound.x0, row as i64 * bound.height() - bound.y0);
            cell.place(unit, &shift, |pin| if pin == "out" { out.clone() } else { pin.to_string() });
            let nets = unit.netlist.ports.iter().map(|port| if port == "out" { out.clone() } else { port.clone() }).collect();
            cell.netlist.devices.push(NetDevice::Instance { name: format!("U{}_{}", row, column), subckt: unit.name.clone(), nets });
        }
    }

    cell.normalize();
    cell.check()?;
    Ok(cell)
}
