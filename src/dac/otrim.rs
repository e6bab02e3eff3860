//! Offset-trim current DAC

use crate::cell::{Cell, PinUse};
use crate::error::{Error, Result};
use crate::geom::{snap_down, Rect, Transform};
use crate::netlist::Device as NetDevice;
use crate::prim::contact::{via1, via2};
use crate::prim::isrc::{unit_source, IsrcSize};
use crate::prim::mos::{Column, Gate, Side, Stack};
use crate::prim::ring::{self, RingKind};
use crate::tech::{self, rule, Device};
use crate::tiler::array::unary_array;
use crate::tiler::order::place_binary;

pub const NAME: &str = "txdac8_otrim";
pub const UNIT_NAME: &str = "otrim_unit";
pub const ARRAY_NAME: &str = "otrim_array";
pub const BITS: u32 = 6;
pub const ROWS: u32 = 16;
pub const COLS: u32 = 4;

/// 1 uA unit from the array's vbn and vcn
pub const UNIT: IsrcSize = IsrcSize { w_nm: 1200, l1_nm: 8750, l2_nm: 1000 };

/// One switch finger per unit
pub const SWITCH_W_NM: i64 = 420;
pub const SWITCH_L_NM: i64 = 500;

// Met2 verticals and met3 tracks
const WIRE2: i64 = rule::VIA2 + 2 * rule::MET2_ENC_VIA2;
const WIRE3: i64 = rule::VIA2 + 2 * rule::MET3_ENC_VIA2;
const TRACK_PITCH: i64 = WIRE3 + rule::MET3_SPACE;
const OUT_BUS_W: i64 = 600;
const VIA1_LAND: i64 = rule::TRACK_W;
const VIA1_LAND_LONG: i64 = rule::VIA1 + 2 * rule::MET1_ENC_VIA1_END;
const VIA2_LAND_LONG: i64 = rule::VIA2 + 2 * rule::MET2_ENC_VIA2_END;
const PIN_REACH: i64 = 500;
const GAP: i64 = 600;

pub fn ports() -> Vec<String> {
    let mut ports = vec!["out".to_string()];
    ports.extend((0..BITS).rev().map(|bit| format!("b{}", bit)));
    ports.extend(["vbn", "vcn", "vss"].map(String::from));
    ports
}

fn source_net(bit: u32) -> String {
    format!("s{}", bit)
}

/// Strip from bit 5 to bit 0, out columns shared between bits
pub fn switch_stack() -> Stack {
    let mut columns = vec![Column::Contact("out".into())];
    let mut gates = Vec::new();
    let gate = |bit: u32| Gate { device: format!("MS{}", bit), l_nm: SWITCH_L_NM, net: format!("b{}", bit), pad: Side::Bottom };
    for bit in (1..BITS).rev() {
        for _ in 0..1u32 << (bit - 1) {
            gates.push(gate(bit));
            columns.push(Column::Contact(source_net(bit)));
            gates.push(gate(bit));
            columns.push(Column::Contact("out".into()));
        }
    }
    gates.push(gate(0));
    columns.push(Column::Contact(source_net(0)));
    Stack { device: Device::Nfet01v8, w_nm: SWITCH_W_NM, bulk: "vss".into(), columns, gates, tap: None, strap: false }
}

fn wire_x(x: i64, y0: i64, y1: i64, width: i64) -> Result<Rect> {
    Rect::new(x - width / 2, y0.min(y1), x + width / 2, y0.max(y1))
}

/// Switch strip, its joins and ring
struct Bank {
    cell: Cell,
    /// Source bar x range and y by bit
    source_bars: Vec<(u32, Rect)>,
    /// Out column x, via1 y
    out_columns: Vec<(i64, i64)>,
    /// Source column x by bit
    source_columns: Vec<(u32, i64)>,
    /// Gate pad met1 by bit
    pads: Vec<(u32, Rect)>,
    ring: ring::Ring,
}

fn bank(generator: &str) -> Result<Bank> {
    let stack = switch_stack();
    let mut cell = Cell::new("otrim_switches", &[], generator);
    let drawn = stack.draw(&mut cell)?;

    // Column landings
    let mut out_columns = Vec::new();
    let mut source_columns: Vec<(u32, Rect)> = Vec::new();
    for (index, column) in stack.columns.iter().enumerate() {
        let met1 = drawn.column_met1[index].ok_or_else(|| Error::Layout("switch column not contacted".into()))?;
        let x = snap_down((met1.x0 + met1.x1) / 2);
        let y = snap_down((met1.y0 + met1.y1) / 2);
        let landing = Rect::new(x - VIA1_LAND / 2, y - VIA1_LAND_LONG / 2, x + VIA1_LAND / 2, y + VIA1_LAND_LONG / 2)?;
        match column.net() {
            "out" => {
                cell.add(tech::MET1, landing.union(&met1));
                via1(&mut cell, x, y)?;
                out_columns.push((x, y));
            }
            net => {
                let bit: u32 = net[1..].parse().map_err(|_| Error::Layout(format!("switch column {}", net)))?;
                source_columns.push((bit, met1));
            }
        }
    }

    // Source bars above the strip
    let column_top = drawn.column_met1.iter().flatten().map(|met1| met1.y1).max().expect("contacted columns");
    let landing_top = out_columns.iter().map(|(_, y)| y + VIA1_LAND_LONG / 2).max().unwrap_or(column_top).max(column_top);
    let bar_y0 = landing_top + rule::MET1_SPACE;
    let bar_y1 = bar_y0 + VIA1_LAND;
    let mut source_bars = Vec::new();
    for bit in (0..BITS).rev() {
        let owned: Vec<Rect> = source_columns.iter().filter(|(b, _)| *b == bit).map(|(_, met1)| *met1).collect();
        let (first, last) = (owned.first().ok_or_else(|| Error::Layout(format!("bit {} has no switch", bit)))?, owned.last().expect("one column"));
        for met1 in &owned {
            cell.add(tech::MET1, Rect::new(met1.x0, met1.y0, met1.x1, bar_y1)?);
        }
        let (first_x, last_x) = (snap_down((first.x0 + first.x1) / 2), snap_down((last.x0 + last.x1) / 2));
        let bar = Rect::new(first.x0.min(first_x - VIA1_LAND_LONG / 2), bar_y0, last.x1.max(last_x + VIA1_LAND_LONG / 2), bar_y1)?;
        cell.add(tech::MET1, bar);
        source_bars.push((bit, bar));
    }

    // Gate pads by bit
    let mut pads = Vec::new();
    for (net, side, met1) in &drawn.pads {
        if *side != Side::Bottom {
            return Err(Error::Layout("switch pads belong below the strip".into()));
        }
        let bit: u32 = net[1..].parse().map_err(|_| Error::Layout(format!("switch pad {}", net)))?;
        pads.push((bit, *met1));
    }
    let ring = ring::wrap(&mut cell, RingKind::P)?;
    let source_columns = source_columns.iter().map(|(bit, met1)| (*bit, snap_down((met1.x0 + met1.x1) / 2))).collect();
    Ok(Bank { cell, source_bars, out_columns, source_columns, pads, ring })
}

/// Lowest met1 across the array, its guard ring
fn ring_bottom(array: &Cell) -> Result<Rect> {
    let bound = array.bbox().ok_or_else(|| Error::Layout("empty array".into()))?;
    array
        .shapes
        .iter()
        .filter(|shape| shape.layer == tech::MET1 && shape.rect.width() * 10 >= bound.width() * 9)
        .map(|shape| shape.rect)
        .min_by_key(|rect| rect.y0)
        .ok_or_else(|| Error::Layout("array ring not found".into()))
}

/// Array exit pins by bit
fn exits(array: &Cell) -> Result<Vec<(u32, Rect)>> {
    (0..BITS)
        .rev()
        .map(|bit| {
            let name = format!("b{}", bit);
            let pins: Vec<Rect> = array.pins.iter().filter(|pin| pin.name == name).map(|pin| pin.rect).collect();
            match pins.as_slice() {
                [one] => Ok((bit, *one)),
                _ => Err(Error::Layout(format!("array output {} needs one pin", name))),
            }
        })
        .collect()
}

/// Track y by bit, b5 highest
fn track_centre(top: i64, bit: u32) -> i64 {
    top - WIRE3 / 2 - (BITS - 1 - bit) as i64 * TRACK_PITCH
}

/// Source vertical x by bit
fn source_verticals(bank: &Bank, shift: i64, exits: &[(u32, Rect)], top: i64) -> Result<Vec<(u32, i64)>> {
    let clear = WIRE2 + rule::MET2_SPACE;
    let mut chosen = Vec::new();
    for (bit, _) in &bank.source_bars {
        let exit_x = exits.iter().find(|(b, _)| b == bit).map(|(_, pin)| snap_down((pin.x0 + pin.x1) / 2)).expect("exit per bit");
        let mut candidates: Vec<i64> = bank.source_columns.iter().filter(|(b, _)| b == bit).map(|(_, x)| x + shift).collect();
        candidates.sort_by_key(|x| (x - exit_x).abs());

        // Clear of deeper exits
        let own_track = track_centre(top, *bit);
        let free = |x: i64| {
            exits.iter().all(|(other, pin)| {
                let deeper = track_centre(top, *other) < own_track;
                let centre = snap_down((pin.x0 + pin.x1) / 2);
                !deeper || (centre - x).abs() >= clear
            })
        };
        let x = candidates.into_iter().find(|x| free(*x)).ok_or_else(|| Error::Layout(format!("no room for the source vertical of bit {}", bit)))?;
        chosen.push((*bit, x));
    }
    Ok(chosen)
}

pub fn txdac8_otrim(generator: &str) -> Result<Cell> {
    // Unit, placement and array
    let unit = unit_source(UNIT_NAME, generator, Device::Nfet01v8, UNIT)?;
    let bound = unit.bbox().ok_or_else(|| Error::Layout("empty unit".into()))?;
    let placement = place_binary(BITS, ROWS, COLS, (bound.width(), bound.height()))?;
    let array = unary_array(ARRAY_NAME, &unit, &placement, generator)?;
    let array_bound = array.bbox().ok_or_else(|| Error::Layout("empty array".into()))?;
    let exits = exits(&array)?;
    let array_ring = ring_bottom(&array)?;

    let port_names = ports();
    let port_refs: Vec<&str> = port_names.iter().map(|port| port.as_str()).collect();
    let mut cell = Cell::new(NAME, &port_refs, generator);
    cell.place(&array, &Transform::identity(), |pin| if pin.starts_with('b') { format!("s{}", &pin[1..]) } else { pin.to_string() });
    cell.pins.retain(|pin| port_names.contains(&pin.name));

    // Tracks below the array
    let tracks_top = array_bound.y0 - GAP;
    let out_bus_y1 = track_centre(tracks_top, 0) - WIRE3 / 2 - rule::MET3_SPACE;
    let out_bus_y0 = out_bus_y1 - OUT_BUS_W;

    // Bank below the tracks, centred
    let bank = bank(generator)?;
    let bank_bound = bank.cell.bbox().ok_or_else(|| Error::Layout("empty switch bank".into()))?;
    let shift_y = out_bus_y0 - GAP - bank_bound.y1;
    let centre_x = snap_down((array_bound.x0 + array_bound.x1) / 2 - (bank_bound.x0 + bank_bound.x1) / 2);
    let mut placed = None;
    for step in 0..40 {
        let offset = if step % 2 == 0 { step / 2 } else { -(step / 2 + 1) } * rule::TRACK_PITCH / 2;
        if let Ok(verticals) = source_verticals(&bank, centre_x + offset, &exits, tracks_top) {
            placed = Some((centre_x + offset, verticals));
            break;
        }
    }
    let (shift_x, verticals) = placed.ok_or_else(|| Error::Layout("no bank position clears the array exits".into()))?;
    let shift = Transform::translate(shift_x, shift_y);
    cell.place(&bank.cell, &shift, |pin| pin.to_string());

    // Out columns to the out bus
    let mut out_low = i64::MAX;
    let mut out_high = i64::MIN;
    let out_y = snap_down((out_bus_y0 + out_bus_y1) / 2);
    for (x, y) in &bank.out_columns {
        let (x, y) = (x + shift_x, y + shift_y);
        cell.add(tech::MET2, wire_x(x, y - VIA1_LAND_LONG / 2, out_y + VIA2_LAND_LONG / 2, WIRE2)?);
        via2(&mut cell, x, out_y)?;
        out_low = out_low.min(x);
        out_high = out_high.max(x);
    }
    let out_right = array_bound.x1.max(out_high + WIRE3);
    cell.add(tech::MET3, Rect::new(out_low - WIRE3 / 2, out_bus_y0, out_right, out_bus_y1)?);
    cell.pin("out", tech::MET3, Rect::new(out_right - PIN_REACH, out_bus_y0, out_right, out_bus_y1)?, PinUse::Analog)?;

    // Sources to tracks, exits to tracks
    for (bit, bar) in &bank.source_bars {
        let x = verticals.iter().find(|(b, _)| b == bit).map(|(_, x)| *x).expect("vertical per bit");
        let bar_y = snap_down((bar.y0 + bar.y1) / 2) + shift_y;
        let track_y = track_centre(tracks_top, *bit);
        via1(&mut cell, x, bar_y)?;
        cell.add(tech::MET2, wire_x(x, bar_y - VIA1_LAND_LONG / 2, track_y + VIA2_LAND_LONG / 2, WIRE2)?);
        via2(&mut cell, x, track_y)?;
        let exit = exits.iter().find(|(b, _)| b == bit).map(|(_, pin)| *pin).expect("exit per bit");
        let exit_x = snap_down((exit.x0 + exit.x1) / 2);
        cell.add(tech::MET2, wire_x(exit_x, exit.y1, track_y - VIA2_LAND_LONG / 2, WIRE2)?);
        via2(&mut cell, exit_x, track_y)?;
        cell.add(tech::MET3, Rect::new(x.min(exit_x) - WIRE3 / 2, track_y - WIRE3 / 2, x.max(exit_x) + WIRE3 / 2, track_y + WIRE3 / 2)?);
    }

    // Gate pins below the bank
    let bank_bottom = bank_bound.y0 + shift_y;
    for (bit, pad) in &bank.pads {
        let pad = pad.shift(shift_x, shift_y);
        let x = snap_down((pad.x0 + pad.x1) / 2);
        let y = snap_down((pad.y0 + pad.y1) / 2);
        via1(&mut cell, x, y)?;
        cell.add(tech::MET1, Rect::new(x - VIA1_LAND_LONG / 2, y - VIA1_LAND / 2, x + VIA1_LAND_LONG / 2, y + VIA1_LAND / 2)?);
        let pin_y0 = bank_bottom - PIN_REACH;
        cell.add(tech::MET2, wire_x(x, pin_y0, y + VIA1_LAND_LONG / 2, VIA1_LAND)?);
        cell.pin(&format!("b{}", bit), tech::MET2, wire_x(x, pin_y0, pin_y0 + PIN_REACH, VIA1_LAND)?, PinUse::Signal)?;
    }

    // Bank ring to array ring
    let left = bank.ring.met1[2].shift(shift_x, shift_y);
    cell.add(tech::MET1, Rect::new(left.x0, left.y0, left.x1, array_ring.y1)?);

    // Netlist
    cell.netlist.children.push(array.netlist.clone());
    let mut nets: Vec<String> = (0..BITS).rev().map(source_net).collect();
    nets.extend(["vbn", "vcn", "vss"].map(String::from));
    cell.netlist.devices.push(NetDevice::Instance { name: "XA".into(), subckt: ARRAY_NAME.into(), nets });
    cell.netlist.devices.extend(bank.cell.netlist.devices.iter().cloned());

    cell.normalize();
    cell.check()?;
    Ok(cell)
}
