//! MOS transistors as one diffusion strip: contacted source/drain columns, gates (each with its
//! own length, net and pad side), uncontacted shared nodes between series gates, an optional
//! contacted tap beside the strip, and straps that join the columns of a multi-finger device.
//!
//! Coordinates: the diffusion runs from x = 0 to the strip's length and from y = 0 to W; gates
//! are vertical poly lines (the channel length is along x). Every number comes from `tech::rule`.

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::{snap_down, Rect};
use crate::netlist::Device as NetDevice;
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
}

/// One gate (finger) of the strip.
#[derive(Debug, Clone, PartialEq)]
pub struct Gate {
    /// Device name in the netlist; fingers with the same name form one device.
    pub dev: String,
    pub l_nm: i64,
    pub net: String,
    pub pad: Side,
}

/// The diffusion between two gates, or at an end of the strip.
#[derive(Debug, Clone, PartialEq)]
pub enum Col {
    /// Contacted to li1 and met1; allowed anywhere.
    Contact(String),
    /// Not contacted: the shared node of two series gates, 0.21 um; only between gates.
    Shared(String),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Stack {
    pub device: Device,
    pub w_nm: i64,
    pub bulk: String,
    pub cols: Vec<Col>,
    pub gates: Vec<Gate>,
    /// A contacted p+ tap on this side of the strip, on net `bulk`.
    pub tap: Option<TapSide>,
}

/// Where the strip's conductors ended up, for the caller's wiring and pins.
#[derive(Debug, Clone, PartialEq)]
pub struct Drawn {
    pub diff: Rect,
    /// met1 of each contacted column (None for shared nodes).
    pub col_met1: Vec<Option<Rect>>,
    /// met1 of each gate pad group: (net, side, rect).
    pub pads: Vec<(String, Side, Rect)>,
    /// met1 of the tap column.
    pub tap_met1: Option<Rect>,
    /// met1 straps joining the columns of one net: (net, rect).
    pub straps: Vec<(String, Rect)>,
}

fn r(x0: i64, y0: i64, x1: i64, y1: i64) -> Result<Rect> {
    Rect::new(x0, y0, x1, y1)
}

/// Positions of `n` cuts of `size` at `pitch` centred in [a, b]; None if not even one fits.
fn cut_array(a: i64, b: i64, size: i64, pitch: i64) -> Option<Vec<i64>> {
    let avail = b - a;
    if avail < size {
        return None;
    }
    let n = (avail - size) / pitch + 1;
    let span = size + (n - 1) * pitch;
    let start = a + snap_down((avail - span) / 2);
    Some((0..n).map(|i| start + i * pitch).collect())
}

/// A contacted column: licons in x0..x0+LICON along y in [ya, yb], li over them, mcons and met1.
/// Returns (li, met1).
fn contact_column(cell: &mut Cell, x0: i64, ya: i64, yb: i64) -> Result<(Rect, Rect)> {
    let ys = cut_array(ya, yb, rule::LICON, rule::LICON_PITCH)
        .ok_or_else(|| Error::Layout(format!("no licon fits between y {} and {} nm", ya, yb)))?;
    for y in &ys {
        cell.add(tech::LICON, r(x0, *y, x0 + rule::LICON, y + rule::LICON)?);
    }
    let li = r(x0, ys[0] - rule::LI_ENC_LICON, x0 + rule::LICON, ys[ys.len() - 1] + rule::LICON + rule::LI_ENC_LICON)?;
    cell.add(tech::LI, li);
    let ms = cut_array(li.y0 + rule::LI_ENC_MCON_END, li.y1 - rule::LI_ENC_MCON_END, rule::MCON, rule::MCON_PITCH)
        .ok_or_else(|| Error::Layout("no mcon fits on a contact column".into()))?;
    let mx0 = x0 + (rule::LICON - rule::MCON) / 2;
    for y in &ms {
        cell.add(tech::MCON, r(mx0, *y, mx0 + rule::MCON, y + rule::MCON)?);
    }
    let m1 = r(
        mx0 - rule::MET1_ENC_MCON,
        ms[0] - rule::MET1_ENC_MCON_END,
        mx0 + rule::MCON + rule::MET1_ENC_MCON,
        ms[ms.len() - 1] + rule::MCON + rule::MET1_ENC_MCON_END,
    )?;
    cell.add(tech::MET1, m1);
    Ok((li, m1))
}

/// A contacted row along x in [xa, xb] with its licon row at y0..y0+LICON. Returns (licon span,
/// li, met1).
fn contact_row(cell: &mut Cell, xa: i64, xb: i64, y0: i64) -> Result<(Rect, Rect, Rect)> {
    let xs = cut_array(xa, xb, rule::LICON, rule::LICON_PITCH)
        .ok_or_else(|| Error::Layout(format!("no licon fits on a gate pad {} nm long; a gate pad needs L of at least {} nm", xb - xa, rule::LICON + 2 * rule::POLY_ENC_LICON)))?;
    for x in &xs {
        cell.add(tech::LICON, r(*x, y0, x + rule::LICON, y0 + rule::LICON)?);
    }
    let span = r(xs[0], y0, xs[xs.len() - 1] + rule::LICON, y0 + rule::LICON)?;
    let li = span.grow_xy(rule::LI_ENC_LICON, 0);
    cell.add(tech::LI, li);
    let ms = cut_array(li.x0 + rule::LI_ENC_MCON_END, li.x1 - rule::LI_ENC_MCON_END, rule::MCON, rule::MCON_PITCH)
        .ok_or_else(|| Error::Layout("no mcon fits on a gate pad".into()))?;
    for x in &ms {
        cell.add(tech::MCON, r(*x, y0, x + rule::MCON, y0 + rule::MCON)?);
    }
    let m1 = r(
        ms[0] - rule::MET1_ENC_MCON_END,
        y0 - rule::MET1_ENC_MCON,
        ms[ms.len() - 1] + rule::MCON + rule::MET1_ENC_MCON_END,
        y0 + rule::MCON + rule::MET1_ENC_MCON,
    )?;
    cell.add(tech::MET1, m1);
    Ok((span, li, m1))
}

impl Stack {
    fn validate(&self) -> Result<()> {
        let d = self.device;
        if self.gates.is_empty() || self.cols.len() != self.gates.len() + 1 {
            return Err(Error::Layout(format!("a strip of {} gates needs {} columns, not {}", self.gates.len(), self.gates.len() + 1, self.cols.len())));
        }
        if self.w_nm < d.min_w_nm() || self.w_nm % rule::GRID != 0 {
            return Err(Error::Layout(format!("W {} nm: at least {} nm on the {} nm grid", self.w_nm, d.min_w_nm(), rule::GRID)));
        }
        for g in &self.gates {
            if g.l_nm < d.min_l_nm() || g.l_nm % rule::GRID != 0 {
                return Err(Error::Layout(format!("{}: L {} nm: at least {} nm on the grid", g.dev, g.l_nm, d.min_l_nm())));
            }
        }
        for (i, c) in self.cols.iter().enumerate() {
            if let Col::Shared(_) = c {
                if i == 0 || i == self.cols.len() - 1 {
                    return Err(Error::Layout("a shared node must lie between two gates".into()));
                }
            }
        }
        Ok(())
    }

    /// The devices of the strip, one per device name, W summed over its fingers.
    pub fn devices(&self) -> Result<Vec<NetDevice>> {
        let mut out: Vec<NetDevice> = Vec::new();
        for (i, g) in self.gates.iter().enumerate() {
            let net = |c: &Col| match c {
                Col::Contact(n) | Col::Shared(n) => n.clone(),
            };
            let (s, d) = (net(&self.cols[i]), net(&self.cols[i + 1]));
            match out.iter_mut().find(|x| x.name() == g.dev) {
                None => out.push(NetDevice::Mos {
                    name: g.dev.clone(),
                    model: self.device.model().to_string(),
                    d,
                    g: g.net.clone(),
                    s,
                    b: self.bulk.clone(),
                    w_nm: self.w_nm,
                    l_nm: g.l_nm,
                    nf: 1,
                    m: 1,
                }),
                Some(NetDevice::Mos { d: d0, g: g0, s: s0, w_nm, l_nm, nf, .. }) => {
                    let same = (*d0 == d && *s0 == s) || (*d0 == s && *s0 == d);
                    if !same || *g0 != g.net || *l_nm != g.l_nm {
                        return Err(Error::Layout(format!("finger {} of {} differs from its first finger in nets or L", i, g.dev)));
                    }
                    *w_nm += self.w_nm;
                    *nf += 1;
                }
            }
        }
        Ok(out)
    }

    /// Draws the strip into `cell` and adds its devices to the cell's netlist.
    pub fn draw(&self, cell: &mut Cell) -> Result<Drawn> {
        self.validate()?;
        let w = self.w_nm;
        let last = self.cols.len() - 1;
        // Column and gate extents along x.
        let mut x = 0;
        let mut col_x = Vec::new();
        let mut gate_x = Vec::new();
        for (i, c) in self.cols.iter().enumerate() {
            let width = match c {
                Col::Contact(_) if i == 0 || i == last => rule::DIFF_END,
                Col::Contact(_) => rule::COL_INNER,
                Col::Shared(_) => rule::POLY_SPACE,
            };
            col_x.push((x, x + width));
            x += width;
            if i < self.gates.len() {
                gate_x.push((x, x + self.gates[i].l_nm));
                x += self.gates[i].l_nm;
            }
        }
        let diff = r(0, 0, x, w)?;
        cell.add(tech::DIFF, diff);
        cell.add(tech::NSDM, diff.grow(rule::IMPLANT_ENC));

        // Contacted columns.
        let (ya, yb) = (rule::DIFF_ENC_LICON_Y, w - rule::DIFF_ENC_LICON_Y);
        let mut col_met1 = Vec::new();
        let mut col_li = Vec::new();
        for (i, c) in self.cols.iter().enumerate() {
            match c {
                Col::Contact(_) => {
                    let lx0 = if i == last { col_x[i].0 + rule::LICON_TO_GATE } else { col_x[i].1 - rule::LICON_TO_GATE - rule::LICON };
                    let (li, m1) = contact_column(cell, lx0, ya, yb)?;
                    col_met1.push(Some(m1));
                    col_li.push(Some(li));
                }
                Col::Shared(_) => {
                    col_met1.push(None);
                    col_li.push(None);
                }
            }
        }

        // Gates: poly from the end cap on the far side to the pad bar on the pad side.
        let pad_bar = (w + rule::PAD_LICON_FROM_DIFF - rule::POLY_ENC_LICON, w + rule::PAD_LICON_FROM_DIFF + rule::LICON + rule::POLY_ENC_LICON);
        for (i, g) in self.gates.iter().enumerate() {
            let (y0, y1) = match g.pad {
                Side::Top => (-rule::POLY_ENDCAP, pad_bar.1),
                Side::Bottom => (w - pad_bar.1, w + rule::POLY_ENDCAP),
            };
            cell.add(tech::POLY, r(gate_x[i].0, y0, gate_x[i].1, y1)?);
        }
        // Pads: consecutive gates with the same net and side share one bar.
        let mut pads = Vec::new();
        let mut npc: [Option<Rect>; 2] = [None, None];
        let mut i = 0;
        while i < self.gates.len() {
            let g = &self.gates[i];
            let mut j = i;
            while j + 1 < self.gates.len() && self.gates[j + 1].net == g.net && self.gates[j + 1].pad == g.pad {
                j += 1;
            }
            let (gx0, gx1) = (gate_x[i].0, gate_x[j].1);
            let licon_y0 = match g.pad {
                Side::Top => w + rule::PAD_LICON_FROM_DIFF,
                Side::Bottom => -rule::PAD_LICON_FROM_DIFF - rule::LICON,
            };
            let bar = r(gx0, licon_y0 - rule::POLY_ENC_LICON, gx1, licon_y0 + rule::LICON + rule::POLY_ENC_LICON)?;
            cell.add(tech::POLY, bar);
            let (span, _li, m1) = contact_row(cell, gx0 + rule::POLY_ENC_LICON, gx1 - rule::POLY_ENC_LICON, licon_y0)?;
            let k = if g.pad == Side::Top { 0 } else { 1 };
            let n = span.grow(rule::NPC_ENC_LICON);
            npc[k] = Some(match npc[k] {
                None => n,
                Some(a) => a.union(&n),
            });
            pads.push((g.net.clone(), g.pad, m1));
            i = j + 1;
        }
        // One npc box a side over every pad on it (npc.2 asks to merge boxes nearer than 0.27 um);
        // a box is at least a licon plus 0.1 um all round, 0.37 um, above npc.1's 0.27 um.
        for n in npc.iter().flatten() {
            debug_assert!(n.width() >= rule::NPC_MIN && n.height() >= rule::NPC_MIN);
            cell.add(tech::NPC, *n);
        }

        // Straps for nets that own more than one contacted column, both below the strip: the first
        // column's net on a met1 bar, one other net on an li bar between the strip and that met1
        // bar (the first net's met1 columns cross over it). Only with every pad on top.
        let mut straps = Vec::new();
        let mut nets: Vec<String> = Vec::new();
        for c in &self.cols {
            if let Col::Contact(n) = c {
                if self.cols.iter().filter(|x| matches!(x, Col::Contact(m) if m == n)).count() > 1 && !nets.contains(n) {
                    nets.push(n.clone());
                }
            }
        }
        if !nets.is_empty() {
            if self.gates.iter().any(|g| g.pad == Side::Bottom) {
                return Err(Error::Layout("columns of one net are joined below the strip: every gate pad must be on top".into()));
            }
            if nets.len() > 2 {
                return Err(Error::Layout("at most two nets may own several columns".into()));
            }
            let li_bottom = col_li.iter().flatten().map(|x| x.y0).min().expect("a contacted column");
            let m1_bottom = col_met1.iter().flatten().map(|x| x.y0).min().expect("a contacted column");
            let li_bar_top = li_bottom - rule::LI_MIN;
            let li_bar = (li_bar_top - rule::LI_MIN, li_bar_top);
            let m1_bar_top = m1_bottom - rule::MET1_SPACE - rule::LI_MIN;
            let m1_bar = (m1_bar_top - rule::MET1_STRAP_W, m1_bar_top);
            for (k, net) in nets.iter().enumerate() {
                let idx: Vec<usize> = (0..self.cols.len()).filter(|&i| matches!(&self.cols[i], Col::Contact(m) if m == net)).collect();
                if k == 0 {
                    for &i in &idx {
                        let m = col_met1[i].expect("contacted");
                        cell.add(tech::MET1, r(m.x0, m1_bar.0, m.x1, m.y0 + rule::MET1_MIN)?);
                    }
                    let (a, b) = (col_met1[idx[0]].unwrap(), col_met1[*idx.last().unwrap()].unwrap());
                    let bar = r(a.x0, m1_bar.0, b.x1, m1_bar.1)?;
                    cell.add(tech::MET1, bar);
                    straps.push((net.clone(), bar));
                } else {
                    for &i in &idx {
                        let l = col_li[i].expect("contacted");
                        cell.add(tech::LI, r(l.x0, li_bar.0, l.x1, l.y0 + rule::LI_MIN)?);
                    }
                    let (a, b) = (col_li[idx[0]].unwrap(), col_li[*idx.last().unwrap()].unwrap());
                    cell.add(tech::LI, r(a.x0, li_bar.0, b.x1, li_bar.1)?);
                }
            }
        }

        // Tap: a contacted p+ column beside the strip, with its implant.
        let mut tap_met1 = None;
        if let Some(side) = self.tap {
            let tx0 = match side {
                TapSide::Left => -rule::TAP_TO_DIFF - rule::TAP_W,
                TapSide::Right => diff.x1 + rule::TAP_TO_DIFF,
            };
            let tap = r(tx0, 0, tx0 + rule::TAP_W, w)?;
            cell.add(tech::TAP, tap);
            cell.add(tech::PSDM, tap.grow(rule::IMPLANT_ENC));
            let (_li, m1) = contact_column(cell, tx0 + (rule::TAP_W - rule::LICON) / 2, ya, yb)?;
            tap_met1 = Some(m1);
        }

        for d in self.devices()? {
            cell.netlist.devices.push(d);
        }
        Ok(Drawn { diff, col_met1, pads, tap_met1, straps })
    }
}

/// A plain transistor of `nf` fingers as a cell with ports d g s b: source and drain columns
/// alternate (s d s d ...), every gate pad on top, the sources joined on met1 below the strip and
/// the drains on li1, and a contacted tap on b to the left.
pub fn mos_cell(name: &str, device: Device, w_finger_nm: i64, l_nm: i64, nf: u32) -> Result<Cell> {
    use crate::cell::PinUse;
    if nf == 0 {
        return Err(Error::Arg("--nf".into(), "at least 1 finger".into()));
    }
    let mut cell = Cell::new(name, &["d", "g", "s", "b"], "prim mos");
    let cols = (0..=nf).map(|i| Col::Contact(if i % 2 == 0 { "s" } else { "d" }.into())).collect();
    let gates = (0..nf).map(|_| Gate { dev: "M1".into(), l_nm, net: "g".into(), pad: Side::Top }).collect();
    let st = Stack { device, w_nm: w_finger_nm, bulk: "b".into(), cols, gates, tap: Some(TapSide::Left) };
    let d = st.draw(&mut cell)?;
    let strap = |net: &str| d.straps.iter().find(|s| s.0 == net).map(|s| s.1);
    let s_pin = strap("s").unwrap_or(d.col_met1[0].expect("contacted"));
    // The drains: one column's met1 carries the pin (with several, they are joined on li1).
    let d_pin = d.col_met1[1].expect("contacted");
    cell.pin("s", tech::MET1, s_pin, PinUse::Analog)?;
    cell.pin("d", tech::MET1, d_pin, PinUse::Analog)?;
    cell.pin("g", tech::MET1, d.pads[0].2, PinUse::Analog)?;
    cell.pin("b", tech::MET1, d.tap_met1.expect("a tap"), PinUse::Ground)?;
    cell.normalize();
    cell.check()?;
    Ok(cell)
}
