//! Matched device rows

use crate::cell::{Cell, PinUse};
use crate::error::{Error, Result};
use crate::geom::{bbox, snap_down, Point, Rect, Transform};
use crate::netlist::Device as NetDevice;
use crate::prim::contact::via1;
use crate::prim::mos::{Column, Gate, Side, Stack, TapSide};
use crate::prim::pattern::{Placement, Slot};
use crate::prim::ring::{self, Ring, RingKind};
use crate::tech::{self, rule, Device, Layer};

/// Unit device and net names
#[derive(Debug, Clone, PartialEq)]
pub struct Role {
    pub device: String,
    pub gate: String,
    pub drain: String,
}

/// Two-finger units sharing a drain
#[derive(Debug, Clone, PartialEq)]
pub struct Rows {
    pub device: Device,
    pub w_finger_nm: i64,
    pub l_nm: i64,
    pub source: String,
    pub bulk: String,
    /// Dummy fingers per row end
    pub dummies: u32,
    pub a: Role,
    pub b: Role,
    /// Bulk ring, else row-end taps
    pub ring: Option<RingKind>,
}

pub const DUMMY: &str = "MD";

pub const MAX_DUMMIES: u32 = 4;

#[derive(Debug, Clone, PartialEq)]
pub struct Drawn {
    pub ring: Option<Ring>,
}

/// One row at the origin
struct RowDrawn {
    cell: Cell,
    /// Met1 to a track below
    down: Vec<(String, Rect)>,
    /// Pads to a track above
    up: Vec<(String, Rect)>,
    /// Lowest and highest met1
    bottom: i64,
    top: i64,
}

fn via_at(cell: &mut Cell, center: Point) -> Result<Rect> {
    let via = via1(cell, center.x, center.y)?;
    cell.add(tech::MET1, via.grow_xy(rule::MET1_ENC_VIA1, rule::MET1_ENC_VIA1_END));
    Ok(via)
}

fn middle(rect: &Rect) -> i64 {
    snap_down((rect.x0 + rect.x1) / 2)
}

impl Rows {
    fn validate(&self) -> Result<()> {
        if self.dummies > MAX_DUMMIES {
            return Err(Error::Value(format!("{} dummies: from 0 to {} at each row end", self.dummies, MAX_DUMMIES)));
        }
        if let Some(kind) = self.ring {
            let wanted = if self.device.in_nwell() { RingKind::N } else { RingKind::P };
            if kind != wanted {
                return Err(Error::Value(format!("a {} ring on {}: the ring is the bulk's tap, so {} takes {}", kind.name(), self.device.short(), self.device.short(), wanted.name())));
            }
        }
        Ok(())
    }

    fn role(&self, slot: Slot) -> &Role {
        match slot {
            Slot::A => &self.a,
            Slot::B => &self.b,
        }
    }

    /// Dummies, two fingers a slot
    fn fingers(&self, slots: &[Slot]) -> (Vec<Column>, Vec<Gate>) {
        let source = || Column::Contact(self.source.clone());
        let dummy = || Gate { device: DUMMY.into(), l_nm: self.l_nm, net: self.source.clone(), pad: Side::Top };
        let mut columns = vec![source()];
        let mut gates = Vec::new();
        for _ in 0..self.dummies {
            gates.push(dummy());
            columns.push(source());
        }
        for &slot in slots {
            let role = self.role(slot);
            for column in [Column::Contact(role.drain.clone()), source()] {
                gates.push(Gate { device: role.device.clone(), l_nm: self.l_nm, net: role.gate.clone(), pad: Side::Top });
                columns.push(column);
            }
        }
        for _ in 0..self.dummies {
            gates.push(dummy());
            columns.push(source());
        }
        (columns, gates)
    }

    fn draw_row(&self, slots: &[Slot]) -> Result<RowDrawn> {
        let mut cell = Cell::new("row", &[], "");

        // Fingers of the row
        let (columns, gates) = self.fingers(slots);

        // Strip of the row
        let stack = Stack {
            device: self.device,
            w_nm: self.w_finger_nm,
            bulk: self.bulk.clone(),
            columns: columns.clone(),
            gates,
            tap: if self.ring.is_some() { None } else { Some(TapSide::Both) },
            strap: false,
        };
        let length = stack.length();
        if self.ring.is_none() && length > 2 * rule::STRIP_TAP_REACH {
            return Err(Error::Value(format!(
                "a row {} um long: the taps at its ends reach {} um ({}), so it needs a ring",
                crate::geom::um(length),
                crate::geom::um(rule::STRIP_TAP_REACH),
                self.device.latch_up_rule()
            )));
        }
        let drawn = stack.draw(&mut cell)?;
        let nets: Vec<String> = columns.iter().map(|column| column.net().to_string()).collect();
        let column_met1: Vec<Rect> = drawn.column_met1.iter().map(|met1| met1.ok_or_else(|| Error::Layout("an uncontacted column in a matched row".into()))).collect::<Result<_>>()?;

        // Column-to-pad ties
        let up = self.tie_pads(&mut cell, &drawn.pads, &nets, &column_met1)?;

        // Met1 to the tracks below
        let mut down: Vec<(String, Rect)> = nets.iter().cloned().zip(column_met1.iter().copied()).collect();
        for tap in &drawn.tap_met1 {
            down.push((self.bulk.clone(), *tap));
        }
        let met1 = cell.shapes.iter().filter(|shape| shape.layer == tech::MET1).map(|shape| shape.rect).collect::<Vec<_>>();
        let bound = bbox(met1.iter()).expect("a row has met1");
        Ok(RowDrawn { cell, down, up, bottom: bound.y0, top: bound.y1 })
    }

    /// Tie pads, return untied ones
    fn tie_pads(&self, cell: &mut Cell, pads: &[(String, Side, Rect)], nets: &[String], column_met1: &[Rect]) -> Result<Vec<(String, Rect)>> {
        let mut up = Vec::new();
        for (net, _side, pad) in pads {
            let mut tied = false;
            for (index, met1) in column_met1.iter().enumerate() {
                if &nets[index] == net && met1.x0 >= pad.x0 && met1.x1 <= pad.x1 {
                    cell.add(tech::MET1, Rect::new(met1.x0, met1.y0, met1.x1, pad.y1)?);
                    tied = true;
                }
            }
            if !tied {
                // Tie beside the pad
                let others: Vec<Rect> = pads.iter().filter(|other| &other.0 != net).map(|other| other.2).collect();
                let mut beside: Vec<usize> = (0..column_met1.len()).filter(|&index| &nets[index] == net).collect();
                beside.sort_by_key(|&index| pad.distance_squared(&column_met1[index]));
                for index in beside {
                    let met1 = column_met1[index];
                    if pad.distance_squared(&met1) > ((self.l_nm + rule::COL_INNER) as i128).pow(2) {
                        break;
                    }
                    let riser = Rect::new(met1.x0, met1.y0, met1.x1, pad.y1)?;
                    let jog = Rect::new(met1.x0.min(pad.x0), pad.y0, met1.x1.max(pad.x1), pad.y1)?;
                    let clear = others.iter().all(|other| [riser, jog].iter().all(|rect| rect.distance_squared(other) >= (rule::MET1_SPACE as i128).pow(2)));
                    if clear {
                        cell.add(tech::MET1, riser);
                        cell.add(tech::MET1, jog);
                        tied = true;
                        break;
                    }
                }
            }
            if !tied {
                up.push((net.clone(), *pad));
            }
        }
        Ok(up)
    }

    pub fn draw(&self, cell: &mut Cell, placement: &Placement) -> Result<Drawn> {
        let blank = cell.clone();
        let (drawn, farthest) = self.draw_rows(cell, placement)?;

        // Ring reach, LU.2 or LU.3
        if let Some(kind) = self.ring {
            let redraw = |w_nm: i64| Rows { w_finger_nm: w_nm, ..self.clone() }.draw_rows(&mut blank.clone(), placement).map(|(_, farthest)| farthest);
            ring::within_reach(self.device, kind, self.w_finger_nm, farthest, redraw)?;
        }
        Ok(drawn)
    }

    /// Rows and farthest ring reach
    fn draw_rows(&self, cell: &mut Cell, placement: &Placement) -> Result<(Drawn, i64)> {
        self.validate()?;
        if placement.rows.is_empty() || placement.rows.len() > 2 {
            return Err(Error::Layout(format!("{} rows: a matched placement takes one or two", placement.rows.len())));
        }

        // Row cells
        let rows: Vec<RowDrawn> = placement.rows.iter().map(|slots| self.draw_row(slots)).collect::<Result<_>>()?;

        // Channel tracks, drains first
        let mut channel: Vec<String> = Vec::new();
        for net in [&self.a.drain, &self.b.drain, &self.source] {
            if !channel.contains(net) {
                channel.push(net.clone());
            }
        }
        if self.ring.is_none() && !channel.contains(&self.bulk) {
            channel.push(self.bulk.clone());
        }

        // Gate tracks above
        let above = gate_nets(&rows)?;

        // Row placement, lower mirrored
        let placed = row_transforms(&rows, channel.len() as i64);

        // Stubs and vias, row frame
        let vias = place_rows(cell, &rows, &placed, &channel, &above)?;
        cell.netlist.devices.sort_by(|a, b| a.name().cmp(b.name()));

        // Tracks per row and net
        let mut tracks = track_spans(&vias, &channel, &above, placed.len())?;

        // Side joins of two rows
        if placed.len() == 2 {
            join_sides(cell, &mut tracks, &channel, &above)?;
        }

        // Met2 tracks and pins
        let mut pins: Vec<(String, Layer, Rect)> = Vec::new();
        let mut drawn_tracks: Vec<(String, Rect)> = Vec::new();
        for (order, net, reach) in &tracks {
            let track = reach.grow_xy(rule::MET2_ENC_VIA1_END, (rule::TRACK_W - rule::VIA1) / 2);
            cell.add(tech::MET2, track);
            drawn_tracks.push((net.clone(), track));
            if order + 1 == placed.len() {
                pins.push((net.clone(), tech::MET2, track));
            }
        }

        // N-well over p-channel rows
        if self.device.in_nwell() && self.ring.is_none() {
            let active = bbox(cell.shapes.iter().filter(|shape| shape.layer == tech::DIFF || shape.layer == tech::TAP).map(|shape| &shape.rect)).expect("rows have diffusion");
            cell.add(tech::NWELL, active.grow(rule::NWELL_ENC));
        }

        // Ring on the bulk track
        let mut drawn_ring = None;
        let mut farthest = 0;
        if let Some(kind) = self.ring {
            let ring = ring::wrap(cell, kind)?;
            for (_, track) in drawn_tracks.iter().filter(|(net, _)| net == &self.bulk) {
                let y = track.center().y;
                let (left, right) = (ring.met1[2], ring.met1[3]);
                let left_via = via_at(cell, Point::new(middle(&left), y))?;
                let right_via = via_at(cell, Point::new(middle(&right), y))?;
                cell.add(tech::MET2, Rect::new(left_via.x0 - rule::MET2_ENC_VIA1_END, y - rule::TRACK_W / 2, right_via.x1 + rule::MET2_ENC_VIA1_END, y + rule::TRACK_W / 2)?);
            }
            pins.retain(|(net, _, _)| net != &self.bulk);
            pins.push((self.bulk.clone(), tech::MET1, ring.met1[0]));
            farthest = ring::farthest(cell, &ring);
            drawn_ring = Some(ring);
        }

        // Pins with their use
        let bulk_use = if self.device.in_nwell() { PinUse::Power } else { PinUse::Ground };
        for (net, layer, rect) in &pins {
            cell.pin(net, *layer, *rect, if net == &self.bulk { bulk_use } else { PinUse::Analog })?;
        }
        Ok((Drawn { ring: drawn_ring }, farthest))
    }
}

fn track_center(bottom: i64, depth: i64) -> i64 {
    bottom - rule::MET1_SPACE - rule::TRACK_W / 2 - depth * rule::TRACK_PITCH
}

fn gate_center(top: i64, depth: i64) -> i64 {
    top + rule::MET1_SPACE + rule::TRACK_W / 2 + depth * rule::TRACK_PITCH
}

fn gate_nets(rows: &[RowDrawn]) -> Result<Vec<String>> {
    let mut above: Vec<String> = Vec::new();
    for row in rows {
        for (net, _) in &row.up {
            if !above.contains(net) {
                above.push(net.clone());
            }
        }
    }
    if rows.len() == 2 && above.len() > 2 {
        return Err(Error::Layout(format!("{} gate nets above two rows: at most two can be joined at the sides", above.len())));
    }
    Ok(above)
}

fn row_transforms(rows: &[RowDrawn], channel_tracks: i64) -> Vec<(Transform, usize)> {
    let mut placed: Vec<(Transform, usize)> = Vec::new();
    if rows.len() == 1 {
        placed.push((Transform::identity(), 0));
    } else {
        let bottom = rows[1].bottom;
        // Keep the deepest tracks' landings apart: their stubs share one x
        let landing = rule::VIA1 + 2 * rule::MET1_ENC_VIA1_END + rule::MET1_SPACE;
        let shift = 2 * (rule::MET1_SPACE + rule::TRACK_W / 2 - bottom) + 2 * (channel_tracks - 1) * rule::TRACK_PITCH + landing.max(rule::TRACK_PITCH);
        placed.push((Transform { mirror_x: true, rot90: 0, offset: Point::new(0, 0) }, 0));
        placed.push((Transform::translate(0, shift), 1));
    }
    placed
}

/// Vias with row and net
fn place_rows(cell: &mut Cell, rows: &[RowDrawn], placed: &[(Transform, usize)], channel: &[String], above: &[String]) -> Result<Vec<(usize, String, Rect)>> {
    let mut vias: Vec<(usize, String, Rect)> = Vec::new();
    for (order, (transform, index)) in placed.iter().enumerate() {
        let row = &rows[*index];
        let mut local = row.cell.clone();

        // Stubs down to the channel
        for (net, met1) in &row.down {
            let depth = channel.iter().position(|name| name == net).expect("every column net has a track") as i64;
            let y = track_center(row.bottom, depth);
            local.add(tech::MET1, Rect::new(met1.x0, y, met1.x1, met1.y0 + rule::MET1_MIN)?);
            let via = via_at(&mut local, Point::new(middle(met1), y))?;
            vias.push((order, net.clone(), transform.apply_rect(&via)));
        }

        // Stubs up to the gate tracks
        for (net, pad) in &row.up {
            let depth = above.iter().position(|name| name == net).expect("every pad net has a track") as i64;
            let y = gate_center(row.top, depth);
            let x = middle(pad);
            let half = rule::VIA1 / 2 + rule::MET1_ENC_VIA1;
            local.add(tech::MET1, Rect::new(x - half, pad.y1 - rule::MET1_MIN, x + half, y)?);
            let via = via_at(&mut local, Point::new(x, y))?;
            vias.push((order, net.clone(), transform.apply_rect(&via)));
        }

        cell.place(&local, transform, |name| name.to_string());
        for device in &local.netlist.devices {
            merge(cell, device)?;
        }
    }
    Ok(vias)
}

/// Via spans by row, net
fn track_spans(vias: &[(usize, String, Rect)], channel: &[String], above: &[String], placed_rows: usize) -> Result<Vec<(usize, String, Rect)>> {
    let mut tracks: Vec<(usize, String, Rect)> = Vec::new();
    for net in channel.iter().chain(above.iter()) {
        for order in 0..placed_rows {
            let row_vias: Vec<&Rect> = vias.iter().filter(|(row, name, _)| *row == order && name == net).map(|(_, _, via)| via).collect();
            if row_vias.is_empty() {
                continue;
            }
            let y = row_vias[0].center().y;
            if row_vias.iter().any(|via| via.center().y != y) {
                return Err(Error::Layout(format!("the vias of {} are not on one track", net)));
            }
            let x0 = row_vias.iter().map(|via| via.x0).min().expect("vias");
            let x1 = row_vias.iter().map(|via| via.x1).max().expect("vias");
            tracks.push((order, net.clone(), Rect::new(x0, y - rule::VIA1 / 2, x1, y + rule::VIA1 / 2)?));
        }
    }
    Ok(tracks)
}

/// Side joins, left then right
fn join_sides(cell: &mut Cell, tracks: &mut [(usize, String, Rect)], channel: &[String], above: &[String]) -> Result<()> {
    let met1_bound = bbox(cell.shapes.iter().filter(|shape| shape.layer == tech::MET1).map(|shape| &shape.rect)).expect("rows have met1");
    let side_width = rule::VIA1 + 2 * rule::MET1_ENC_VIA1;
    let step = side_width + rule::MET1_SPACE;
    let joined: Vec<String> = channel.iter().chain(above.iter()).filter(|net| tracks.iter().filter(|(_, name, _)| name == *net).count() == 2).cloned().collect();
    for (position, net) in joined.iter().enumerate() {
        let depth = (position / 2) as i64;
        let x = if position % 2 == 0 {
            snap_down(met1_bound.x0 - rule::MET1_SPACE - side_width / 2 - depth * step)
        } else {
            snap_down(met1_bound.x1 + rule::MET1_SPACE + side_width / 2 + depth * step + rule::GRID)
        };
        let mut ends = Vec::new();
        for (_, name, reach) in tracks.iter_mut().filter(|(_, name, _)| name == net) {
            let y = reach.center().y;
            let via = via_at(cell, Point::new(x, y))?;
            *reach = reach.union(&via);
            ends.push(y);
            debug_assert!(name == net);
        }
        cell.add(tech::MET1, Rect::new(x - side_width / 2, ends[0].min(ends[1]), x + side_width / 2, ends[0].max(ends[1]))?);
    }
    Ok(())
}

/// Merge a device by name
fn merge(cell: &mut Cell, device: &NetDevice) -> Result<()> {
    let NetDevice::Mos { name, drain, gate, source, l_nm, w_nm, nf, .. } = device else {
        return Err(Error::Layout("a matched row holds transistors only".into()));
    };
    match cell.netlist.devices.iter_mut().find(|other| other.name() == name) {
        None => cell.netlist.devices.push(device.clone()),
        Some(NetDevice::Mos { drain: first_drain, gate: first_gate, source: first_source, l_nm: first_l, w_nm: first_w, nf: first_nf, .. }) => {
            let same = first_gate == gate && first_l == l_nm && ((first_drain == drain && first_source == source) || (first_drain == source && first_source == drain));
            if !same {
                return Err(Error::Layout(format!("{} differs between rows in nets or L", name)));
            }
            *first_w += w_nm;
            *first_nf += nf;
        }
        Some(_) => return Err(Error::Layout(format!("{} is no transistor", name))),
    }
    Ok(())
}
