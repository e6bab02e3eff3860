//! MOS strips

use crate::cell::{Cell, PinUse};
use crate::error::{Error, Result};
use crate::geom::{bbox, snap_up, Rect};
use crate::netlist::Device as NetDevice;
use crate::prim::contact::{contact_column, contact_row};
use crate::prim::ring::{self, RingKind};
use crate::tech::{self, rule, Device};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TapSide {
    Left,
    Right,
    Both,
}

impl TapSide {
    fn left(&self) -> bool {
        matches!(self, TapSide::Left | TapSide::Both)
    }

    fn right(&self) -> bool {
        matches!(self, TapSide::Right | TapSide::Both)
    }
}

/// Finger of a named device
#[derive(Debug, Clone, PartialEq)]
pub struct Gate {
    pub device: String,
    pub l_nm: i64,
    pub net: String,
    pub pad: Side,
}

/// Diffusion beside a gate
#[derive(Debug, Clone, PartialEq)]
pub enum Column {
    Contact(String),
    /// Uncontacted series node, 0.21 um
    Shared(String),
}

impl Column {
    pub fn net(&self) -> &str {
        match self {
            Column::Contact(net) | Column::Shared(net) => net,
        }
    }
}

/// Diffusion strip, W along y
#[derive(Debug, Clone, PartialEq)]
pub struct Stack {
    pub device: Device,
    pub w_nm: i64,
    pub bulk: String,
    pub columns: Vec<Column>,
    pub gates: Vec<Gate>,
    pub tap: Option<TapSide>,
    /// Same-net columns joined below
    pub strap: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Drawn {
    pub diff: Rect,
    /// Column met1, None if shared
    pub column_met1: Vec<Option<Rect>>,
    /// Pad net, side and met1
    pub pads: Vec<(String, Side, Rect)>,
    /// Tap met1, left first
    pub tap_met1: Vec<Rect>,
    /// Met1 straps by net
    pub straps: Vec<(String, Rect)>,
}

impl Stack {
    fn validate(&self) -> Result<()> {
        let device = self.device;
        if self.gates.is_empty() || self.columns.len() != self.gates.len() + 1 {
            return Err(Error::Layout(format!("a strip of {} gates needs {} columns, not {}", self.gates.len(), self.gates.len() + 1, self.columns.len())));
        }
        if self.w_nm < device.min_w_nm() || self.w_nm > device.max_w_nm() || self.w_nm % rule::GRID != 0 {
            return Err(Error::Value(format!(
                "W {} um: from {} to {} um on the {} um grid",
                crate::geom::um(self.w_nm),
                crate::geom::um(device.min_w_nm()),
                crate::geom::um(device.max_w_nm()),
                crate::geom::um(rule::GRID)
            )));
        }
        for gate in &self.gates {
            if gate.l_nm < device.min_l_nm() || gate.l_nm > device.max_l_nm() || gate.l_nm % rule::GRID != 0 {
                return Err(Error::Value(format!(
                    "{}: L {} um: from {} to {} um on the {} um grid",
                    gate.device,
                    crate::geom::um(gate.l_nm),
                    crate::geom::um(device.min_l_nm()),
                    crate::geom::um(device.max_l_nm()),
                    crate::geom::um(rule::GRID)
                )));
            }
        }
        for (index, column) in self.columns.iter().enumerate() {
            if let Column::Shared(_) = column {
                if index == 0 || index == self.columns.len() - 1 {
                    return Err(Error::Layout("a shared node must lie between two gates".into()));
                }
            }
        }
        Ok(())
    }

    /// Devices, W summed over fingers
    pub fn devices(&self) -> Result<Vec<NetDevice>> {
        let mut devices: Vec<NetDevice> = Vec::new();
        for (index, gate) in self.gates.iter().enumerate() {
            let finger = NetDevice::Mos {
                name: gate.device.clone(),
                model: self.device.model().to_string(),
                drain: self.columns[index + 1].net().to_string(),
                gate: gate.net.clone(),
                source: self.columns[index].net().to_string(),
                bulk: self.bulk.clone(),
                w_nm: self.w_nm,
                l_nm: gate.l_nm,
                nf: 1,
                m: 1,
            };
            add_finger(&mut devices, finger).map_err(|_| Error::Layout(format!("finger {} of {} differs from its first finger in nets or L", index, gate.device)))?;
        }
        Ok(devices)
    }

    pub fn length(&self) -> i64 {
        self.extents().2
    }

    pub fn draw(&self, cell: &mut Cell) -> Result<Drawn> {
        self.validate()?;
        let w = self.w_nm;

        // Extents along x
        let (column_x, gate_x, length) = self.extents();

        // Tap reach, LU.2 or LU.3
        if let Some(side) = self.tap {
            let reach = if side == TapSide::Both { 2 * rule::STRIP_TAP_REACH } else { rule::STRIP_TAP_REACH };
            if length > reach {
                return Err(Error::Value(format!(
                    "a strip {} um long: its taps reach {} um of it ({})",
                    crate::geom::um(length),
                    crate::geom::um(reach),
                    self.device.latch_up_rule()
                )));
            }
        }

        // Diffusion and implant
        let diff = Rect::new(0, 0, length, w)?;
        cell.add(tech::DIFF, diff);
        let inset = |tap: bool| if tap { rule::IMPLANT_ENC } else { rule::EDGE_INSET };
        let (left, right) = (inset(self.tapped(true)), inset(self.tapped(false)));
        cell.add(self.device.diff_implant(), Rect::new(diff.x0 - left, diff.y0 - rule::IMPLANT_ENC, diff.x1 + right, diff.y1 + rule::IMPLANT_ENC)?);

        // Contacted columns
        let (ya, yb) = (rule::DIFF_ENC_LICON_Y, w - rule::DIFF_ENC_LICON_Y);
        let last = self.columns.len() - 1;
        let mut column_met1 = Vec::new();
        let mut column_li = Vec::new();
        for (index, column) in self.columns.iter().enumerate() {
            match column {
                Column::Contact(_) => {
                    let licon_x0 = if index == last { column_x[index].0 + rule::LICON_TO_GATE } else { column_x[index].1 - rule::LICON_TO_GATE - rule::LICON };
                    let (li, met1) = contact_column(cell, licon_x0, ya, yb)?;
                    column_met1.push(Some(met1));
                    column_li.push(Some(li));
                }
                Column::Shared(_) => {
                    column_met1.push(None);
                    column_li.push(None);
                }
            }
        }

        // Gate poly
        let bar_top = w + rule::PAD_LICON_FROM_DIFF + rule::LICON + rule::POLY_ENC_LICON;
        let mut gate_poly = Vec::new();
        for (index, gate) in self.gates.iter().enumerate() {
            let (y0, y1) = match gate.pad {
                Side::Top => (-rule::POLY_ENDCAP, bar_top),
                Side::Bottom => (w - bar_top, w + rule::POLY_ENDCAP),
            };
            let poly = Rect::new(gate_x[index].0, y0, gate_x[index].1, y1)?;
            cell.add(tech::POLY, poly);
            gate_poly.push(poly);
        }

        // Pads shared by neighbouring gates
        let pads = self.draw_pads(cell, &gate_x, &gate_poly)?;

        // Straps below the strip
        let straps = self.draw_straps(cell, &column_li, &column_met1)?;

        // Taps beside the strip
        let tap_met1 = self.draw_taps(cell, diff, ya, yb)?;

        // Netlist devices
        for device in self.devices()? {
            cell.netlist.devices.push(device);
        }
        Ok(Drawn { diff, column_met1, pads, tap_met1, straps })
    }

    fn tapped(&self, left: bool) -> bool {
        self.tap.map(|side| if left { side.left() } else { side.right() }).unwrap_or(false)
    }

    fn draw_taps(&self, cell: &mut Cell, diff: Rect, ya: i64, yb: i64) -> Result<Vec<Rect>> {
        let w = self.w_nm;
        let mut tap_met1 = Vec::new();
        for left in [true, false] {
            if !self.tapped(left) {
                continue;
            }
            let tap_x0 = if left { -rule::TAP_TO_DIFF - rule::TAP_W } else { diff.x1 + rule::TAP_TO_DIFF };
            let tap = Rect::new(tap_x0, 0, tap_x0 + rule::TAP_W, w)?;
            cell.add(tech::TAP, tap);
            let (outer_left, outer_right) = if left { (rule::EDGE_INSET, rule::IMPLANT_ENC) } else { (rule::IMPLANT_ENC, rule::EDGE_INSET) };
            cell.add(self.device.tap_implant(), Rect::new(tap.x0 - outer_left, tap.y0 - rule::IMPLANT_ENC, tap.x1 + outer_right, tap.y1 + rule::IMPLANT_ENC)?);
            let (_li, met1) = contact_column(cell, tap_x0 + (rule::TAP_W - rule::LICON) / 2, ya, yb)?;
            tap_met1.push(met1);
        }
        Ok(tap_met1)
    }

    /// Column and gate spans, length
    fn extents(&self) -> (Vec<(i64, i64)>, Vec<(i64, i64)>, i64) {
        let last = self.columns.len() - 1;
        let mut x = 0;
        let mut column_x = Vec::new();
        let mut gate_x = Vec::new();
        for (index, column) in self.columns.iter().enumerate() {
            let width = match column {
                Column::Contact(_) if index == 0 || index == last => rule::DIFF_END,
                Column::Contact(_) => rule::COL_INNER,
                Column::Shared(_) => rule::POLY_SPACE,
            };
            column_x.push((x, x + width));
            x += width;
            if index < self.gates.len() {
                gate_x.push((x, x + self.gates[index].l_nm));
                x += self.gates[index].l_nm;
            }
        }
        (column_x, gate_x, x)
    }

    /// Pad bars by same-net run
    /// One npc a side (npc.2)
    fn draw_pads(&self, cell: &mut Cell, gate_x: &[(i64, i64)], gate_poly: &[Rect]) -> Result<Vec<(String, Side, Rect)>> {
        let w = self.w_nm;
        let mut pads = Vec::new();
        let mut npc: [Option<Rect>; 2] = [None, None];
        let mut first = 0;
        while first < self.gates.len() {
            let gate = &self.gates[first];
            let mut end = first;
            while end + 1 < self.gates.len() && self.gates[end + 1].net == gate.net && self.gates[end + 1].pad == gate.pad {
                end += 1;
            }

            // Bar over the run
            let (mut bar_x0, mut bar_x1) = (gate_x[first].0, gate_x[end].1);
            if bar_x1 - bar_x0 < rule::PAD_MIN {
                // Widen to hold a licon
                let extra = rule::PAD_MIN - (bar_x1 - bar_x0);
                bar_x0 -= snap_up(extra / 2);
                bar_x1 = bar_x0 + rule::PAD_MIN;
            }
            let (licon_y0, outward, side_index) = match gate.pad {
                Side::Top => (w + rule::PAD_LICON_FROM_DIFF, 1, 0),
                Side::Bottom => (-rule::PAD_LICON_FROM_DIFF - rule::LICON, -1, 1),
            };
            let bar = Rect::new(bar_x0, licon_y0 - rule::POLY_ENC_LICON, bar_x1, licon_y0 + rule::LICON + rule::POLY_ENC_LICON)?;
            for (other, poly) in gate_poly.iter().enumerate() {
                if (other < first || other > end) && bar.distance_squared(poly) < (rule::POLY_SPACE as i128).pow(2) {
                    return Err(Error::Layout(format!(
                        "the pad of {} needs {} um of poly and comes within {} um of the gate of {}",
                        gate.device,
                        crate::geom::um(rule::PAD_MIN),
                        crate::geom::um(rule::POLY_SPACE),
                        self.gates[other].device
                    )));
                }
            }
            cell.add(tech::POLY, bar);

            // Contacts and npc cover
            let (span, _li, met1) = contact_row(cell, bar_x0 + rule::POLY_ENC_LICON, bar_x1 - rule::POLY_ENC_LICON, licon_y0, outward)?;
            let cover = span.grow(rule::NPC_ENC_LICON);
            npc[side_index] = Some(match npc[side_index] {
                None => cover,
                Some(merged) => merged.union(&cover),
            });
            pads.push((gate.net.clone(), gate.pad, met1));
            first = end + 1;
        }

        for cover in npc.iter().flatten() {
            debug_assert!(cover.width() >= rule::NPC_MIN && cover.height() >= rule::NPC_MIN);
            cell.add(tech::NPC, *cover);
        }
        Ok(pads)
    }

    /// Straps, met1 then li1
    fn draw_straps(&self, cell: &mut Cell, column_li: &[Option<Rect>], column_met1: &[Option<Rect>]) -> Result<Vec<(String, Rect)>> {
        let mut straps = Vec::new();
        let mut strapped: Vec<String> = Vec::new();
        for column in &self.columns {
            if let Column::Contact(net) = column {
                let owned = self.columns.iter().filter(|other| matches!(other, Column::Contact(name) if name == net)).count();
                if owned > 1 && !strapped.contains(net) {
                    strapped.push(net.clone());
                }
            }
        }
        if !self.strap || strapped.is_empty() {
            return Ok(straps);
        }
        if self.gates.iter().any(|gate| gate.pad == Side::Bottom) {
            return Err(Error::Layout("columns of one net are joined below the strip: every gate pad must be on top".into()));
        }
        if strapped.len() > 2 {
            return Err(Error::Layout("at most two nets may own several columns".into()));
        }

        // Bar heights
        let li_bottom = column_li.iter().flatten().map(|li| li.y0).min().expect("a contacted column");
        let met1_bottom = column_met1.iter().flatten().map(|met1| met1.y0).min().expect("a contacted column");
        let li_bar_top = li_bottom - rule::LI_MIN;
        let li_bar = (li_bar_top - rule::LI_MIN, li_bar_top);
        let met1_bar_top = met1_bottom - rule::MET1_SPACE - rule::LI_MIN;
        let met1_bar = (met1_bar_top - rule::MET1_STRAP_W, met1_bar_top);

        // Risers and bars
        for (order, net) in strapped.iter().enumerate() {
            let owned: Vec<usize> = (0..self.columns.len()).filter(|&index| matches!(&self.columns[index], Column::Contact(name) if name == net)).collect();
            let (first_column, last_column) = (owned[0], owned[owned.len() - 1]);
            if order == 0 {
                for &index in &owned {
                    let met1 = column_met1[index].expect("contacted");
                    cell.add(tech::MET1, Rect::new(met1.x0, met1_bar.0, met1.x1, met1.y0 + rule::MET1_MIN)?);
                }
                let (first_met1, last_met1) = (column_met1[first_column].expect("contacted"), column_met1[last_column].expect("contacted"));
                let bar = Rect::new(first_met1.x0, met1_bar.0, last_met1.x1, met1_bar.1)?;
                cell.add(tech::MET1, bar);
                straps.push((net.clone(), bar));
            } else {
                for &index in &owned {
                    let li = column_li[index].expect("contacted");
                    cell.add(tech::LI, Rect::new(li.x0, li_bar.0, li.x1, li.y0 + rule::LI_MIN)?);
                }
                let (first_li, last_li) = (column_li[first_column].expect("contacted"), column_li[last_column].expect("contacted"));
                cell.add(tech::LI, Rect::new(first_li.x0, li_bar.0, last_li.x1, li_bar.1)?);
            }
        }
        Ok(straps)
    }
}

/// Merge a finger by name
pub fn add_finger(devices: &mut Vec<NetDevice>, finger: NetDevice) -> Result<()> {
    let NetDevice::Mos { name, drain, gate, source, w_nm: w, l_nm: l, .. } = &finger else {
        return Err(Error::Layout("a finger is a transistor".into()));
    };
    match devices.iter_mut().find(|device| device.name() == name) {
        None => devices.push(finger),
        Some(NetDevice::Mos { drain: first_drain, gate: first_gate, source: first_source, w_nm, l_nm, nf, .. }) => {
            let same_nets = (first_drain == drain && first_source == source) || (first_drain == source && first_source == drain);
            if !same_nets || first_gate != gate || l_nm != l {
                return Err(Error::Layout(format!("a finger of {} differs from its first finger in nets or L", name)));
            }
            *w_nm += w;
            *nf += 1;
        }
        Some(_) => return Err(Error::Layout(format!("{} names a device that is no transistor", name))),
    }
    Ok(())
}

pub const MAX_FINGERS: u32 = 100;

pub fn mos_cell(name: &str, device: Device, w_finger_nm: i64, l_nm: i64, fingers: u32, ring: Option<RingKind>) -> Result<Cell> {
    let (cell, farthest) = mos_drawn(name, device, w_finger_nm, l_nm, fingers, ring)?;

    // Ring reach, LU.2 or LU.3
    if let Some(kind) = ring {
        ring::within_reach(device, kind, w_finger_nm, farthest, |w_nm| mos_drawn(name, device, w_nm, l_nm, fingers, ring).map(|(_, farthest)| farthest))?;
    }
    Ok(cell)
}

/// Cell and farthest ring reach
fn mos_drawn(name: &str, device: Device, w_finger_nm: i64, l_nm: i64, fingers: u32, ring: Option<RingKind>) -> Result<(Cell, i64)> {
    if fingers == 0 || fingers > MAX_FINGERS {
        return Err(Error::Value(format!("{} fingers: from 1 to {}", fingers, MAX_FINGERS)));
    }
    let mut cell = Cell::new(name, &["d", "g", "s", "b"], "prim mos");
    let columns = (0..=fingers).map(|index| Column::Contact(if index % 2 == 0 { "s" } else { "d" }.into())).collect();
    let gates = (0..fingers).map(|_| Gate { device: "M1".into(), l_nm, net: "g".into(), pad: Side::Top }).collect();

    // Ring or one tap
    if let Some(kind) = ring {
        let wanted = if device.in_nwell() { RingKind::N } else { RingKind::P };
        if kind != wanted {
            return Err(Error::Value(format!("a {} ring on {}: the ring is the tap of b, so {} takes {}", kind.name(), device.short(), device.short(), wanted.name())));
        }
    }
    let tap = if ring.is_some() { None } else { Some(TapSide::Left) };
    let stack = Stack { device, w_nm: w_finger_nm, bulk: "b".into(), columns, gates, tap, strap: true };
    if tap.is_some() && stack.length() > rule::STRIP_TAP_REACH {
        return Err(Error::Value(format!(
            "a strip {} um long: its one tap reaches {} um ({}), so it needs a ring",
            crate::geom::um(stack.length()),
            crate::geom::um(rule::STRIP_TAP_REACH),
            device.latch_up_rule()
        )));
    }

    // Strip and devices
    let drawn = stack.draw(&mut cell)?;

    // Met1 pins
    // Pin one drain, li1 joins the rest
    let strap = |net: &str| drawn.straps.iter().find(|strap| strap.0 == net).map(|strap| strap.1);
    let source_pin = strap("s").unwrap_or(drawn.column_met1[0].expect("contacted"));
    let drain_pin = drawn.column_met1[1].expect("contacted");
    cell.pin("s", tech::MET1, source_pin, PinUse::Analog)?;
    cell.pin("d", tech::MET1, drain_pin, PinUse::Analog)?;
    cell.pin("g", tech::MET1, drawn.pads[0].2, PinUse::Analog)?;

    // Bulk on ring or tap
    let bulk_use = if device.in_nwell() { PinUse::Power } else { PinUse::Ground };
    let mut farthest = 0;
    match ring {
        Some(kind) => {
            let drawn_ring = ring::wrap(&mut cell, kind)?;
            farthest = ring::farthest(&cell, &drawn_ring);
            cell.pin("b", tech::MET1, drawn_ring.met1[0], bulk_use)?;
        }
        None => {
            cell.pin("b", tech::MET1, drawn.tap_met1[0], bulk_use)?;
            if device.in_nwell() {
                let active = bbox(cell.shapes.iter().filter(|shape| shape.layer == tech::DIFF || shape.layer == tech::TAP).map(|shape| &shape.rect)).expect("a strip");
                cell.add(tech::NWELL, active.grow(rule::NWELL_ENC));
            }
        }
    }

    cell.normalize();
    cell.check()?;
    Ok((cell, farthest))
}
