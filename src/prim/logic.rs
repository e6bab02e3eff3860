//! Logic rows

use std::collections::BTreeMap;

use crate::cell::{Cell, PinUse};
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::netlist::Device as NetDevice;
use crate::prim::contact::{cut_array, licon_column, mcon_column};
use crate::prim::mos::add_finger;
use crate::tech::{self, rule, Device};

pub const VDD: &str = "vdd";
pub const VSS: &str = "vss";

// Row frame, nm from vss
pub const RAIL: i64 = 480;
const RAIL_LI: (i64, i64) = (130, 460);
const TAP: (i64, i64) = (180, 410);
const TAP_IMPLANT: i64 = 535;
const NDIFF_Y0: i64 = 690;
const BAND: i64 = 1300;
const SPLIT_PAD_FROM_DIFF: i64 = 250;
/// Put whole gate pads this far above and below the band centre in turn, clear of poly.2
const PAD_OFFSET: i64 = 300;

// Widths along x
const COLUMN_W: i64 = 650;
const SHARED_W: i64 = 300;
const SEGMENT_GAP: i64 = 300;
const END_MARGIN: i64 = 200;
/// Stop the tap strips short of the cell ends, for the n-well's 0.18 around the n tap (diff/tap.10 [MAG])
const TAP_INSET: i64 = 180;

// Stubs and tracks
const STUB_W: i64 = 260;
const STUB_PAST: i64 = 60;
const TRACK_W: i64 = 280;
const TRACK_PITCH: i64 = 420;
const VIA1_REACH: i64 = rule::VIA1 / 2 + rule::MET1_ENC_VIA1_END;

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Diff {
    Net(String),
    Shared(String),
}

impl Diff {
    pub fn net(&self) -> &str {
        match self {
            Diff::Net(net) | Diff::Shared(net) => net,
        }
    }

    fn contacted(&self) -> bool {
        matches!(self, Diff::Net(_))
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Column {
    pub n: Diff,
    pub p: Diff,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Gate {
    pub n_device: String,
    pub n_net: String,
    pub p_device: String,
    pub p_net: String,
    pub l_nm: i64,
}

impl Gate {
    fn split(&self) -> bool {
        self.n_net != self.p_net
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Fragment {
    pub columns: Vec<Column>,
    pub gates: Vec<Gate>,
}

impl Fragment {
    pub fn reversed(&self) -> Fragment {
        Fragment { columns: self.columns.iter().rev().cloned().collect(), gates: self.gates.iter().rev().cloned().collect() }
    }

    fn first(&self) -> &Column {
        &self.columns[0]
    }

    fn last(&self) -> &Column {
        &self.columns[self.columns.len() - 1]
    }
}

pub fn net(name: &str) -> Diff {
    Diff::Net(name.to_string())
}

fn column(n: Diff, p: Diff) -> Column {
    Column { n, p }
}

fn gate(name: &str, n_net: &str, p_net: &str) -> Gate {
    Gate { n_device: format!("{}_N", name), n_net: n_net.into(), p_device: format!("{}_P", name), p_net: p_net.into(), l_nm: 150 }
}

// Gate fragments
pub fn inv(name: &str, a: &str, y: &str, fingers: usize) -> Fragment {
    let mut columns = vec![column(net(y), net(y))];
    let mut gates = Vec::new();
    for finger in 0..fingers {
        gates.push(gate(name, a, a));
        columns.push(if finger % 2 == 0 { column(net(VSS), net(VDD)) } else { column(net(y), net(y)) });
    }
    Fragment { columns, gates }
}

pub fn nand2(name: &str, a: &str, b: &str, y: &str) -> Fragment {
    let node = Diff::Shared(format!("{}_s", name));
    Fragment {
        columns: vec![column(net(VSS), net(VDD)), column(node, net(y)), column(net(y), net(VDD))],
        gates: vec![gate(&format!("{}A", name), a, a), gate(&format!("{}B", name), b, b)],
    }
}

pub fn nor2(name: &str, a: &str, b: &str, y: &str) -> Fragment {
    let node = Diff::Shared(format!("{}_s", name));
    Fragment {
        columns: vec![column(net(VSS), net(VDD)), column(net(y), node), column(net(VSS), net(y))],
        gates: vec![gate(&format!("{}A", name), a, a), gate(&format!("{}B", name), b, b)],
    }
}

pub fn tg(name: &str, a: &str, b: &str, c: &str, cb: &str) -> Fragment {
    Fragment { columns: vec![column(net(a), net(a)), column(net(b), net(b))], gates: vec![gate(name, c, cb)] }
}

/// Take qb from a second slave on the other master node, so that q and qb leave the clock edge
/// through the same gates
pub fn dff(name: &str, d: &str, clk: &str, q: &str, qb: &str) -> Vec<Fragment> {
    let local = |suffix: &str| format!("{}_{}", name, suffix);
    let (c, cb) = (local("c"), local("cb"));
    let (m, mf, mb, s, sf, r, rf) = (local("m"), local("mf"), local("mb"), local("s"), local("sf"), local("r"), local("rf"));

    // Clock inverters
    let clock = Fragment {
        columns: vec![column(net(&cb), net(&cb)), column(net(VSS), net(VDD)), column(net(&c), net(&c))],
        gates: vec![gate(&local("CK1"), clk, clk), gate(&local("CK2"), &cb, &cb)],
    };

    // Slaves open on clk high
    let slave = |from: &str, node: &str, feedback: &str, out: &str, tag: &str| Fragment {
        columns: vec![
            column(net(from), net(from)),
            column(net(node), net(node)),
            column(net(feedback), net(feedback)),
            column(net(VSS), net(VDD)),
            column(net(out), net(out)),
        ],
        gates: vec![
            gate(&local(&format!("T3{}", tag)), &c, &cb),
            gate(&local(&format!("T4{}", tag)), &cb, &c),
            gate(&local(&format!("F2{}", tag)), out, out),
            gate(&local(&format!("S1{}", tag)), node, node),
        ],
    };

    // Master open on clk low
    let master = Fragment {
        columns: vec![
            column(net(d), net(d)),
            column(net(&m), net(&m)),
            column(net(&mf), net(&mf)),
            column(net(VSS), net(VDD)),
            column(net(&mb), net(&mb)),
        ],
        gates: vec![gate(&local("T1"), &cb, &c), gate(&local("T2"), &c, &cb), gate(&local("F1"), &mb, &mb), gate(&local("M1"), &m, &m)],
    };
    vec![clock, master, slave(&m, &r, &rf, qb, "B"), slave(&mb, &s, &sf, q, "")]
}

pub fn mos_cap(name: &str, on: &str, gates: usize) -> Fragment {
    let mut columns = vec![column(net(VSS), net(VDD))];
    let mut list = Vec::new();
    for _ in 0..gates {
        list.push(gate(name, on, on));
        columns.push(column(net(VSS), net(VDD)));
    }
    Fragment { columns, gates: list }
}

pub fn inv_long(name: &str, a: &str, y: &str, l_nm: i64) -> Fragment {
    let mut fragment = inv(name, a, y, 1);
    fragment.gates[0].l_nm = l_nm;
    fragment
}

/// Share an end column where both nets agree, turning a fragment round when that lets it share,
/// and break the diffusion elsewhere
pub fn compose(fragments: &[Fragment]) -> Vec<Fragment> {
    let mut segments: Vec<Fragment> = Vec::new();
    for (index, fragment) in fragments.iter().enumerate() {
        let options = [fragment.clone(), fragment.reversed()];
        let joins = |option: &Fragment| segments.last().map(|last| last.last() == option.first()).unwrap_or(false);
        let next_joins = |option: &Fragment| {
            fragments.get(index + 1).map(|next| next.first() == option.last() || next.last() == option.last()).unwrap_or(false)
        };
        let chosen = options
            .iter()
            .max_by_key(|option| (joins(option), next_joins(option), std::ptr::eq(*option, &options[0])))
            .expect("two options")
            .clone();
        if joins(&chosen) {
            let last = segments.last_mut().expect("joined");
            last.gates.extend(chosen.gates);
            last.columns.extend(chosen.columns.into_iter().skip(1));
        } else {
            segments.push(chosen);
        }
    }
    segments
}

#[derive(Debug, Clone)]
pub struct RowSpec {
    pub wn: i64,
    pub wp: i64,
    pub segments: Vec<Fragment>,
    /// Leave this room before the first segment for straps and buses
    pub left: i64,
    pub min_width: i64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Stub {
    pub net: String,
    pub rect: Rect,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Bus {
    pub net: String,
    pub x: i64,
}

#[derive(Debug, Clone)]
pub struct Row {
    pub cell: Cell,
    pub width: i64,
    pub height: i64,
    pub stubs: Vec<Stub>,
}

#[derive(Debug, Clone, Copy)]
struct Frame {
    ndiff: (i64, i64),
    pdiff: (i64, i64),
    height: i64,
}

impl Frame {
    fn new(wn: i64, wp: i64) -> Frame {
        let ndiff = (NDIFF_Y0, NDIFF_Y0 + wn);
        let pdiff = (ndiff.1 + BAND, ndiff.1 + BAND + wp);
        Frame { ndiff, pdiff, height: pdiff.1 + NDIFF_Y0 }
    }

    fn centre(&self) -> i64 {
        (self.ndiff.1 + self.pdiff.0) / 2
    }

    fn stub_ends(&self) -> (i64, i64) {
        (self.ndiff.0 - STUB_PAST, self.pdiff.1 + STUB_PAST)
    }

    /// Stop the gate poly an endcap past the stub ends, 0.19 past the diffusion
    fn poly_ends(&self) -> (i64, i64) {
        let (stub_bottom, stub_top) = self.stub_ends();
        (stub_bottom - rule::POLY_ENDCAP, stub_top + rule::POLY_ENDCAP)
    }

    fn levels(&self) -> Vec<i64> {
        let mut levels = Vec::new();
        let mut y = self.ndiff.0 + VIA1_REACH;
        while y <= self.pdiff.1 - VIA1_REACH {
            levels.push(y);
            y += TRACK_PITCH;
        }
        levels
    }
}

pub fn row_height(wn: i64, wp: i64) -> i64 {
    Frame::new(wn, wp).height
}

fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Result<Rect> {
    Rect::new(x0, y0, x1, y1)
}

fn contact(cell: &mut Cell, x: i64, y0: i64, y1: i64, mcons: bool) -> Result<Rect> {
    let li = licon_column(cell, x - rule::LICON / 2, y0 + rule::DIFF_ENC_LICON_Y, y1 - rule::DIFF_ENC_LICON_Y)?;
    if mcons {
        mcon_column(cell, &li)?;
    }
    Ok(li)
}

fn pad(cell: &mut Cell, x: i64, licon_y0: i64) -> Result<(Rect, Rect)> {
    let licon = rect(x - rule::LICON / 2, licon_y0, x + rule::LICON / 2, licon_y0 + rule::LICON)?;
    cell.add(tech::LICON, licon);
    let poly = licon.grow(rule::POLY_ENC_LICON);
    cell.add(tech::POLY, poly);
    cell.add(tech::LI, licon.grow_xy(0, rule::LI_ENC_LICON));
    cell.add(tech::MCON, licon);
    let met1 = rect(x - STUB_W / 2, licon.y0 - rule::MET1_ENC_MCON_END, x + STUB_W / 2, licon.y1 + rule::MET1_ENC_MCON_END)?;
    Ok((poly, met1))
}

fn is_rail(net: &str) -> bool {
    net == VDD || net == VSS
}

pub fn build_row(name: &str, spec: &RowSpec, buses: &[Bus], ports: &[&str], generator: &str) -> Result<Row> {
    let frame = Frame::new(spec.wn, spec.wp);
    let mut drawing = Drawing {
        frame,
        cell: Cell::new(name, ports, generator),
        stubs: Vec::new(),
        polys: Vec::new(),
        pad_licons: Vec::new(),
        gate_count: 0,
    };

    let mut x = END_MARGIN + spec.left;
    for (segment_index, segment) in spec.segments.iter().enumerate() {
        if segment_index > 0 {
            x += SEGMENT_GAP;
        }
        let spans = place_columns(name, segment_index, segment, x)?;
        x = spans[spans.len() - 1].1;
        drawing.diffusion(spans[0].0, x)?;
        drawing.columns(segment, &spans)?;
        drawing.gates(segment, &spans)?;
    }
    let width = (x + END_MARGIN).max(spec.min_width);
    let width = width + (rule::GRID - width % rule::GRID) % rule::GRID;

    drawing.check_poly_spacing()?;
    drawing.rails_and_taps(width)?;
    drawing.implants_and_well(width)?;
    let Drawing { mut cell, stubs, .. } = drawing;
    for stub in &stubs {
        cell.add(tech::MET1, stub.rect);
    }
    route(&mut cell, &frame, &stubs, buses)?;
    cell.netlist.devices.extend(devices(spec)?);
    add_ports(&mut cell, ports, buses, &stubs, width, frame.height)?;
    Ok(Row { cell, width, height: frame.height, stubs })
}

fn place_columns(name: &str, segment_index: usize, segment: &Fragment, mut x: i64) -> Result<Vec<(i64, i64)>> {
    if segment.columns.len() != segment.gates.len() + 1 || segment.gates.is_empty() {
        return Err(Error::Layout(format!("{}: segment {} needs one column more than gates", name, segment_index)));
    }
    let mut spans = Vec::new();
    for (index, column) in segment.columns.iter().enumerate() {
        let width = if column.n.contacted() || column.p.contacted() { COLUMN_W } else { SHARED_W };
        let at_end = index == 0 || index == segment.columns.len() - 1;
        if at_end && !(column.n.contacted() && column.p.contacted()) {
            return Err(Error::Layout(format!("{}: a segment must end on contacted columns", name)));
        }
        spans.push((x, x + width));
        x += width;
        if let Some(gate) = segment.gates.get(index) {
            x += gate.l_nm;
        }
    }
    Ok(spans)
}

fn stub_rect(centre: i64, y0: i64, y1: i64) -> Result<Rect> {
    rect(centre - STUB_W / 2, y0, centre + STUB_W / 2, y1)
}

struct Drawing {
    frame: Frame,
    cell: Cell,
    stubs: Vec<Stub>,
    polys: Vec<(usize, Rect)>,
    pad_licons: Vec<Rect>,
    gate_count: usize,
}

impl Drawing {
    fn diffusion(&mut self, x0: i64, x1: i64) -> Result<()> {
        let (ndiff, pdiff) = (self.frame.ndiff, self.frame.pdiff);
        self.cell.add(tech::DIFF, rect(x0, ndiff.0, x1, ndiff.1)?);
        self.cell.add(tech::DIFF, rect(x0, pdiff.0, x1, pdiff.1)?);
        Ok(())
    }

    fn columns(&mut self, segment: &Fragment, spans: &[(i64, i64)]) -> Result<()> {
        let (ndiff, pdiff) = (self.frame.ndiff, self.frame.pdiff);
        let (stub_bottom, stub_top) = self.frame.stub_ends();
        let middle = self.frame.centre();
        for (column, &(x0, x1)) in segment.columns.iter().zip(spans) {
            let centre = (x0 + x1) / 2;
            let (n_net, p_net) = (column.n.net(), column.p.net());
            if n_net == VDD || p_net == VSS {
                return Err(Error::Layout(format!("{}: vdd on the n strip or vss on the p strip", self.cell.name)));
            }

            // Contacts and rail li
            let n_li = if column.n.contacted() { Some(contact(&mut self.cell, centre, ndiff.0, ndiff.1, !is_rail(n_net))?) } else { None };
            let p_li = if column.p.contacted() { Some(contact(&mut self.cell, centre, pdiff.0, pdiff.1, !is_rail(p_net))?) } else { None };
            if let Some(li) = n_li {
                if n_net == VSS {
                    self.cell.add(tech::LI, rect(li.x0, RAIL_LI.0, li.x1, li.y1)?);
                }
            }
            if let Some(li) = p_li {
                if p_net == VDD {
                    self.cell.add(tech::LI, rect(li.x0, li.y0, li.x1, self.frame.height - RAIL_LI.0)?);
                }
            }

            // Stubs of routed nets
            let n_routed = column.n.contacted() && !is_rail(n_net);
            let p_routed = column.p.contacted() && !is_rail(p_net);
            let stub = |y0: i64, y1: i64| stub_rect(centre, y0, y1);
            match (n_routed, p_routed) {
                (true, true) if n_net == p_net => self.stubs.push(Stub { net: n_net.into(), rect: stub(stub_bottom, stub_top)? }),
                (true, true) => {
                    self.stubs.push(Stub { net: n_net.into(), rect: stub(stub_bottom, middle - rule::MET1_SPACE / 2)? });
                    self.stubs.push(Stub { net: p_net.into(), rect: stub(middle + rule::MET1_SPACE / 2, stub_top)? });
                }
                (true, false) => self.stubs.push(Stub { net: n_net.into(), rect: stub(stub_bottom, stub_top)? }),
                (false, true) => self.stubs.push(Stub { net: p_net.into(), rect: stub(stub_bottom, stub_top)? }),
                (false, false) => {}
            }
        }
        Ok(())
    }

    fn gates(&mut self, segment: &Fragment, spans: &[(i64, i64)]) -> Result<()> {
        for (index, gate) in segment.gates.iter().enumerate() {
            let (gate_left, gate_right) = (spans[index].1, spans[index + 1].0);
            if (gate_right - gate_left) % 10 != 0 {
                return Err(Error::Layout(format!("{}: L of {} must be a multiple of 10 nm", self.cell.name, gate.n_device)));
            }
            if gate.split() {
                self.split_gate(gate, gate_left, gate_right)?;
            } else {
                self.whole_gate(gate, gate_left, gate_right)?;
            }
            self.gate_count += 1;
        }
        Ok(())
    }

    fn split_gate(&mut self, gate: &Gate, gate_left: i64, gate_right: i64) -> Result<()> {
        let centre = (gate_left + gate_right) / 2;
        let (stub_bottom, stub_top) = self.frame.stub_ends();
        let (poly_bottom, poly_top) = self.frame.poly_ends();
        let index = self.gate_count;

        // Pads and poly
        let (n_poly, n_met1) = pad(&mut self.cell, centre, self.frame.ndiff.1 + SPLIT_PAD_FROM_DIFF)?;
        let (p_poly, p_met1) = pad(&mut self.cell, centre, self.frame.pdiff.0 - SPLIT_PAD_FROM_DIFF - rule::LICON)?;
        self.pad_licons.push(n_poly.grow(-rule::POLY_ENC_LICON));
        self.pad_licons.push(p_poly.grow(-rule::POLY_ENC_LICON));
        let n_line = rect(gate_left, poly_bottom, gate_right, n_poly.y1)?;
        let p_line = rect(gate_left, p_poly.y0, gate_right, poly_top)?;
        self.cell.add(tech::POLY, n_line);
        self.cell.add(tech::POLY, p_line);
        self.polys.extend([(index, n_line), (index, n_poly), (index, p_line), (index, p_poly)]);

        // Stubs or rail straps
        match gate.n_net.as_str() {
            VSS => self.cell.add(tech::MET1, stub_rect(centre, 0, n_met1.y1)?),
            VDD => return Err(Error::Layout(format!("{}: the n half of {} cannot reach vdd", self.cell.name, gate.n_device))),
            other => self.stubs.push(Stub { net: other.into(), rect: stub_rect(centre, stub_bottom, n_met1.y1)? }),
        }
        match gate.p_net.as_str() {
            VDD => self.cell.add(tech::MET1, stub_rect(centre, p_met1.y0, self.frame.height)?),
            VSS => return Err(Error::Layout(format!("{}: the p half of {} cannot reach vss", self.cell.name, gate.p_device))),
            other => self.stubs.push(Stub { net: other.into(), rect: stub_rect(centre, p_met1.y0, stub_top)? }),
        }
        Ok(())
    }

    fn whole_gate(&mut self, gate: &Gate, gate_left: i64, gate_right: i64) -> Result<()> {
        let centre = (gate_left + gate_right) / 2;
        let (stub_bottom, stub_top) = self.frame.stub_ends();
        let (poly_bottom, poly_top) = self.frame.poly_ends();
        let index = self.gate_count;

        // Pad and poly
        let offset = match gate.n_net.as_str() {
            VDD => PAD_OFFSET,
            VSS => -PAD_OFFSET,
            _ if index % 2 == 0 => -PAD_OFFSET,
            _ => PAD_OFFSET,
        };
        let (poly, met1) = pad(&mut self.cell, centre, self.frame.centre() + offset - rule::LICON / 2)?;
        self.pad_licons.push(poly.grow(-rule::POLY_ENC_LICON));
        let line = rect(gate_left, poly_bottom, gate_right, poly_top)?;
        self.cell.add(tech::POLY, line);
        self.polys.extend([(index, line), (index, poly)]);

        // Stub or rail strap
        match gate.n_net.as_str() {
            VDD => self.cell.add(tech::MET1, stub_rect(centre, met1.y0, self.frame.height)?),
            VSS => self.cell.add(tech::MET1, stub_rect(centre, 0, met1.y1)?),
            other => self.stubs.push(Stub { net: other.into(), rect: stub_rect(centre, stub_bottom, stub_top)? }),
        }
        Ok(())
    }

    fn check_poly_spacing(&self) -> Result<()> {
        for (a, (gate_a, rect_a)) in self.polys.iter().enumerate() {
            for (gate_b, rect_b) in self.polys.iter().skip(a + 1) {
                if gate_a != gate_b && rect_a.distance_squared(rect_b) < (rule::POLY_SPACE as i128).pow(2) {
                    return Err(Error::Layout(format!(
                        "{}: gate pads {} and {} come within {} nm",
                        self.cell.name,
                        gate_a,
                        gate_b,
                        rule::POLY_SPACE
                    )));
                }
            }
        }
        Ok(())
    }

    fn rails_and_taps(&mut self, width: i64) -> Result<()> {
        let height = self.frame.height;
        for (y_rail, y_tap, flip) in [(0, TAP, false), (height - RAIL, (height - TAP.1, height - TAP.0), true)] {
            self.cell.add(tech::MET1, rect(0, y_rail, width, y_rail + RAIL)?);
            let li = if flip { (height - RAIL_LI.1, height - RAIL_LI.0) } else { RAIL_LI };
            self.cell.add(tech::LI, rect(0, li.0, width, li.1)?);
            self.cell.add(tech::TAP, rect(TAP_INSET, y_tap.0, width - TAP_INSET, y_tap.1)?);
            let inset = rule::LICON_PITCH / 2;
            let tap_cut_inset = TAP_INSET + rule::RING_CUT_FROM_CORNER;
            for cx in cut_array(tap_cut_inset, width - tap_cut_inset, rule::LICON, rule::LICON_PITCH).unwrap_or_default() {
                let licon_y = (y_tap.0 + y_tap.1 - rule::LICON) / 2;
                self.cell.add(tech::LICON, rect(cx, licon_y, cx + rule::LICON, licon_y + rule::LICON)?);
            }
            for cx in cut_array(inset, width - inset, rule::MCON, rule::MCON_PITCH).unwrap_or_default() {
                let mcon_y = (li.0 + li.1 - rule::MCON) / 2;
                self.cell.add(tech::MCON, rect(cx, mcon_y, cx + rule::MCON, mcon_y + rule::MCON)?);
            }
        }
        Ok(())
    }

    fn implants_and_well(&mut self, width: i64) -> Result<()> {
        let (ndiff, pdiff, height) = (self.frame.ndiff, self.frame.pdiff, self.frame.height);
        self.cell.add(tech::PSDM, rect(0, 0, width, TAP_IMPLANT)?);
        self.cell.add(tech::NSDM, rect(0, height - TAP_IMPLANT, width, height)?);
        self.cell.add(tech::NSDM, rect(0, ndiff.0 - rule::IMPLANT_ENC, width, ndiff.1 + rule::IMPLANT_ENC)?);
        self.cell.add(tech::PSDM, rect(0, pdiff.0 - rule::IMPLANT_ENC, width, pdiff.1 + rule::IMPLANT_ENC)?);
        self.cell.add(tech::NWELL, rect(0, pdiff.0 - rule::NWELL_ENC, width, height)?);
        let low = self.pad_licons.iter().map(|licon| licon.y0).min();
        let high = self.pad_licons.iter().map(|licon| licon.y1).max();
        if let (Some(low), Some(high)) = (low, high) {
            self.cell.add(tech::NPC, rect(0, low - rule::NPC_ENC_LICON, width, high + rule::NPC_ENC_LICON)?);
        }
        Ok(())
    }
}

fn add_ports(cell: &mut Cell, ports: &[&str], buses: &[Bus], stubs: &[Stub], width: i64, height: i64) -> Result<()> {
    for port in ports {
        match *port {
            VDD => cell.pin(VDD, tech::MET1, rect(0, height - RAIL, width, height)?, PinUse::Power)?,
            VSS => cell.pin(VSS, tech::MET1, rect(0, 0, width, RAIL)?, PinUse::Ground)?,
            other => {
                if buses.iter().any(|bus| bus.net == other) {
                    continue;
                }
                let stub = stubs
                    .iter()
                    .find(|stub| stub.net == other)
                    .ok_or_else(|| Error::Layout(format!("{}: port {} has no stub", cell.name, other)))?;
                cell.pin(other, tech::MET1, stub.rect, PinUse::Signal)?;
            }
        }
    }
    Ok(())
}

fn devices(spec: &RowSpec) -> Result<Vec<NetDevice>> {
    let mut devices: Vec<NetDevice> = Vec::new();
    for segment in &spec.segments {
        for (index, g) in segment.gates.iter().enumerate() {
            let (left, right) = (&segment.columns[index], &segment.columns[index + 1]);
            for (device, name, gate_net, source, drain, bulk, w) in [
                (Device::Nfet01v8, &g.n_device, &g.n_net, left.n.net(), right.n.net(), VSS, spec.wn),
                (Device::Pfet01v8, &g.p_device, &g.p_net, left.p.net(), right.p.net(), VDD, spec.wp),
            ] {
                let finger = NetDevice::Mos {
                    name: name.clone(),
                    model: device.model().into(),
                    drain: drain.into(),
                    gate: gate_net.clone(),
                    source: source.into(),
                    bulk: bulk.into(),
                    w_nm: w,
                    l_nm: g.l_nm,
                    nf: 1,
                    m: 1,
                };
                add_finger(&mut devices, finger)?;
            }
        }
    }
    Ok(devices)
}

#[derive(Debug, Clone)]
struct Track {
    x0: i64,
    x1: i64,
    level: i64,
}

/// Give a net one track where a level fits all its stubs, else one track below and one above the
/// band centre, both through a stub that reaches the two
fn route(cell: &mut Cell, frame: &Frame, stubs: &[Stub], buses: &[Bus]) -> Result<()> {
    let levels = frame.levels();
    let allowed = |rect: &Rect| -> Vec<usize> {
        (0..levels.len()).filter(|&j| levels[j] - VIA1_REACH >= rect.y0 && levels[j] + VIA1_REACH <= rect.y1).collect()
    };

    // Requests by net
    let mut nets: BTreeMap<&str, (Vec<&Stub>, Vec<&Bus>)> = BTreeMap::new();
    for stub in stubs {
        nets.entry(&stub.net).or_default().0.push(stub);
    }
    for bus in buses {
        nets.entry(&bus.net).or_default().1.push(bus);
    }
    struct Request<'a> {
        net: &'a str,
        stubs: Vec<&'a Stub>,
        buses: Vec<&'a Bus>,
        allowed: Vec<usize>,
    }
    let mut requests: Vec<Request> = Vec::new();
    for (net, (net_stubs, net_buses)) in &nets {
        if net_stubs.len() + net_buses.len() < 2 {
            continue;
        }
        if net_stubs.is_empty() {
            return Err(Error::Layout(format!("{}: bus {} meets no stub", cell.name, net)));
        }
        let common: Vec<usize> = (0..levels.len()).filter(|j| net_stubs.iter().all(|stub| allowed(&stub.rect).contains(j))).collect();
        if !common.is_empty() {
            requests.push(Request { net, stubs: net_stubs.clone(), buses: net_buses.clone(), allowed: common });
            continue;
        }

        // Split at the band centre
        let centre = frame.centre();
        let low: Vec<&Stub> = net_stubs.iter().copied().filter(|stub| stub.rect.y1 < centre).collect();
        let high: Vec<&Stub> = net_stubs.iter().copied().filter(|stub| stub.rect.y0 > centre).collect();
        let whole: Vec<&Stub> = net_stubs.iter().copied().filter(|stub| stub.rect.y0 <= centre && stub.rect.y1 >= centre).collect();
        let Some(bridge) = whole.first() else {
            return Err(Error::Layout(format!("{}: net {} has stubs above and below the band and none through it", cell.name, net)));
        };
        for (part, first_bus) in [(&low, true), (&high, false)] {
            let mut part_stubs: Vec<&Stub> = part.to_vec();
            part_stubs.push(bridge);
            if first_bus {
                part_stubs.extend(whole.iter().skip(1).copied());
            }
            let fit: Vec<usize> = (0..levels.len()).filter(|j| part_stubs.iter().all(|stub| allowed(&stub.rect).contains(j))).collect();
            requests.push(Request { net, stubs: part_stubs, buses: if first_bus { net_buses.clone() } else { vec![] }, allowed: fit });
        }
    }

    // Tracks, most constrained first
    let span = |request: &Request| -> (i64, i64) {
        let mut x0 = i64::MAX;
        let mut x1 = i64::MIN;
        for stub in &request.stubs {
            let centre = (stub.rect.x0 + stub.rect.x1) / 2;
            x0 = x0.min(centre - VIA1_REACH);
            x1 = x1.max(centre + VIA1_REACH);
        }
        for bus in &request.buses {
            x0 = x0.min(bus.x - rule::VIA2 / 2 - rule::MET2_ENC_VIA2_END);
            x1 = x1.max(bus.x + rule::VIA2 / 2 + rule::MET2_ENC_VIA2_END);
        }
        (x0, x1)
    };
    let mut order: Vec<usize> = (0..requests.len()).collect();
    order.sort_by_key(|&index| {
        let (x0, x1) = span(&requests[index]);
        (requests[index].allowed.len(), -(x1 - x0), requests[index].net.to_string())
    });
    let mut tracks: Vec<Track> = Vec::new();
    for index in order {
        let request = &requests[index];
        let (x0, x1) = span(request);
        let free = request.allowed.iter().copied().find(|&j| {
            tracks.iter().all(|track| track.level != levels[j] || x1 + rule::MET2_SPACE <= track.x0 || track.x1 + rule::MET2_SPACE <= x0)
        });
        let Some(level) = free else {
            return Err(Error::Layout(format!("{}: no free met2 level for net {}", cell.name, request.net)));
        };
        let y = levels[level];
        tracks.push(Track { x0, x1, level: y });
        cell.add(tech::MET2, rect(x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)?);
        for stub in &request.stubs {
            let centre = (stub.rect.x0 + stub.rect.x1) / 2;
            let half = rule::VIA1 / 2;
            cell.add(tech::VIA1, rect(centre - half, y - half, centre + half, y + half)?);
        }
        for bus in &request.buses {
            let half = rule::VIA2 / 2;
            cell.add(tech::VIA2, rect(bus.x - half, y - half, bus.x + half, y + half)?);
        }
    }
    Ok(())
}

pub fn logic_cell(kind: &str, name: &str) -> Result<Cell> {
    let (fragments, ports): (Vec<Fragment>, Vec<&str>) = match kind {
        "inv1" => (vec![inv("I1", "a", "y", 1)], vec!["a", "y", VDD, VSS]),
        "inv2" => (vec![inv("I1", "a", "y", 2)], vec!["a", "y", VDD, VSS]),
        "inv4" => (vec![inv("I1", "a", "y", 4)], vec!["a", "y", VDD, VSS]),
        "nand2" => (vec![nand2("G1", "a", "b", "y")], vec!["a", "b", "y", VDD, VSS]),
        "nor2" => (vec![nor2("G1", "a", "b", "y")], vec!["a", "b", "y", VDD, VSS]),
        "tg" => (vec![tg("T1", "a", "b", "c", "cb")], vec!["a", "b", "c", "cb", VDD, VSS]),
        "cap1" => (vec![mos_cap("C1", "a", 1)], vec!["a", VDD, VSS]),
        "dff" => (dff("F1", "d", "clk", "q", "qb"), vec!["d", "clk", "q", "qb", VDD, VSS]),
        other => return Err(Error::Value(format!("logic cell {}: one of {}", other, KINDS.join(", ")))),
    };
    let spec = RowSpec { wn: WN, wp: WP, segments: compose(&fragments), left: 0, min_width: 0 };
    let mut row = build_row(name, &spec, &[], &ports, &format!("prim logic --kind {}", kind))?;
    row.cell.check()?;
    row.cell.normalize();
    Ok(row.cell)
}

pub const KINDS: &[&str] = &["inv1", "inv2", "inv4", "nand2", "nor2", "tg", "cap1", "dff"];

// Strip widths of every row
pub const WN: i64 = 1000;
pub const WP: i64 = 1500;
