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

// Row frame, nm from the vss edge
/// Rail met1 and li, tap strip and its implant
pub const RAIL: i64 = 480;
const RAIL_LI: (i64, i64) = (130, 460);
const TAP: (i64, i64) = (180, 410);
const TAP_IMPLANT: i64 = 535;
/// n diffusion start: 0.28 from the tap strip (difftap.3 0.27 [KL, MAG])
const NDIFF_Y0: i64 = 690;
/// Between the strips: gate pads, npc and the n-well edge
const BAND: i64 = 1300;
/// Pads of split gates, licon this far from their own strip (licon.14 0.19, licon.9 0.235 [MAG])
const SPLIT_PAD_FROM_DIFF: i64 = 250;
/// Pads of whole gates, licon centre this far above or below the band centre, in turn
const PAD_OFFSET: i64 = 300;
/// Contacted column: stubs 0.26 wide, 0.40 apart (m1.2 0.14 [KL]); uncontacted series node
const COLUMN_W: i64 = 650;
const SHARED_W: i64 = 300;
/// Diffusion breaks between segments, and the margin at each cell end
const GAP: i64 = 300;
const MARGIN: i64 = 200;
/// Met1 stub width: a via1 with 0.055 each side (via.4a [KL])
const STUB_W: i64 = 260;
/// Stubs reach past the strips, so that they enclose the end mcons by 0.06 (m1.5 [KL])
const STUB_PAST: i64 = 60;
/// Tap strips stop short of the cell ends, for the n-well's 0.18 around the n tap (diff/tap.10 [MAG])
const TAP_INSET: i64 = 180;
/// Track levels on met2, 0.28 wide (via2.4 0.04 around a via2), 0.42 apart
const TRACK_W: i64 = 280;
const TRACK_PITCH: i64 = 420;
/// Via1 half width plus the met1 end enclosure (via.5a 0.085 [MAG])
const VIA1_REACH: i64 = rule::VIA1 / 2 + rule::MET1_ENC_VIA1_END;

/// Uncontacted series node, or a contacted node of a net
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

/// One poly line over both strips: device names and gate nets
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

/// Columns and gates in turn, starting and ending with a column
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

// Gates
/// Inverter of `fingers` fingers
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

/// Transmission gate from `a` to `b`, on while `c` is high and `cb` low
pub fn tg(name: &str, a: &str, b: &str, c: &str, cb: &str) -> Fragment {
    Fragment { columns: vec![column(net(a), net(a)), column(net(b), net(b))], gates: vec![gate(name, c, cb)] }
}

/// Rising-edge master-slave flip-flop of transmission gates: its clock inverters, the master and
/// a slave for q, and a second slave for qb, fed from the other master node so that q and qb
/// leave the clock edge through the same gates
pub fn dff(name: &str, d: &str, clk: &str, q: &str, qb: &str) -> Vec<Fragment> {
    let local = |suffix: &str| format!("{}_{}", name, suffix);
    let (c, cb) = (local("c"), local("cb"));
    let (m, mf, mb, s, sf, r, rf) = (local("m"), local("mf"), local("mb"), local("s"), local("sf"), local("r"), local("rf"));
    let clock = Fragment {
        columns: vec![column(net(&cb), net(&cb)), column(net(VSS), net(VDD)), column(net(&c), net(&c))],
        gates: vec![gate(&local("CK1"), clk, clk), gate(&local("CK2"), &cb, &cb)],
    };
    // Master open while clk is low, slaves while it is high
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

/// Gate capacitance on `net`: gates whose n and p ends sit on the rails
pub fn mos_cap(name: &str, on: &str, gates: usize) -> Fragment {
    let mut columns = vec![column(net(VSS), net(VDD))];
    let mut list = Vec::new();
    for _ in 0..gates {
        list.push(gate(name, on, on));
        columns.push(column(net(VSS), net(VDD)));
    }
    Fragment { columns, gates: list }
}

/// Inverter of longer gates
pub fn inv_long(name: &str, a: &str, y: &str, l_nm: i64) -> Fragment {
    let mut fragment = inv(name, a, y, 1);
    fragment.gates[0].l_nm = l_nm;
    fragment
}

/// Joins fragments, sharing an end column where both nets agree and turning a fragment round
/// when that lets it share; other ends get a diffusion break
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

/// Row of fragments on one rail pair
#[derive(Debug, Clone)]
pub struct RowSpec {
    pub wn: i64,
    pub wp: i64,
    pub segments: Vec<Fragment>,
    /// Room before the first segment, for straps and buses
    pub left: i64,
    /// Least width of the row
    pub min_width: i64,
}

/// Met1 stub that a track can reach
#[derive(Debug, Clone, PartialEq)]
pub struct Stub {
    pub net: String,
    pub rect: Rect,
}

/// A vertical met3 line crossing the row, joined by a via2 to the track of its net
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

/// Frame of a row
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

/// Licons, li and optionally mcons of a contacted column, returning the li
fn contact(cell: &mut Cell, x: i64, y0: i64, y1: i64, mcons: bool) -> Result<Rect> {
    let li = licon_column(cell, x - rule::LICON / 2, y0 + rule::DIFF_ENC_LICON_Y, y1 - rule::DIFF_ENC_LICON_Y)?;
    if mcons {
        mcon_column(cell, &li)?;
    }
    Ok(li)
}

/// Gate pad centred on (x, licon y0), returning its poly and met1 extent in y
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

/// Draws the row, routes every net with two or more stubs or a bus on met2 tracks, and labels
/// `ports` on a stub (rails on their met1)
pub fn build_row(name: &str, spec: &RowSpec, buses: &[Bus], ports: &[&str], generator: &str) -> Result<Row> {
    let frame = Frame::new(spec.wn, spec.wp);
    let (n0, n1) = frame.ndiff;
    let (p0, p1) = frame.pdiff;
    let height = frame.height;
    let mut cell = Cell::new(name, ports, generator);
    let mut stubs: Vec<Stub> = Vec::new();
    let mut polys: Vec<(usize, Rect)> = Vec::new();
    let mut pad_licons: Vec<Rect> = Vec::new();

    // Placement along x
    let mut x = MARGIN + spec.left;
    let mut gate_index = 0usize;
    for (segment_index, segment) in spec.segments.iter().enumerate() {
        if segment.columns.len() != segment.gates.len() + 1 || segment.gates.is_empty() {
            return Err(Error::Layout(format!("{}: segment {} needs one column more than gates", name, segment_index)));
        }
        if segment_index > 0 {
            x += GAP;
        }
        let start = x;
        let mut column_x = Vec::new();
        for (index, col) in segment.columns.iter().enumerate() {
            let width = if col.n.contacted() || col.p.contacted() { COLUMN_W } else { SHARED_W };
            if index == 0 || index == segment.columns.len() - 1 {
                if !(col.n.contacted() && col.p.contacted()) {
                    return Err(Error::Layout(format!("{}: a segment must end on contacted columns", name)));
                }
            }
            column_x.push((x, x + width));
            x += width;
            if index < segment.gates.len() {
                x += segment.gates[index].l_nm;
            }
        }
        let end = x;

        // Diffusion of the segment
        cell.add(tech::DIFF, rect(start, n0, end, n1)?);
        cell.add(tech::DIFF, rect(start, p0, end, p1)?);

        // Columns
        for (index, col) in segment.columns.iter().enumerate() {
            let centre = (column_x[index].0 + column_x[index].1) / 2;
            let (n_net, p_net) = (col.n.net(), col.p.net());
            if n_net == VDD || p_net == VSS {
                return Err(Error::Layout(format!("{}: vdd on the n strip or vss on the p strip", name)));
            }
            let n_li = if col.n.contacted() { Some(contact(&mut cell, centre, n0, n1, !is_rail(n_net))?) } else { None };
            let p_li = if col.p.contacted() { Some(contact(&mut cell, centre, p0, p1, !is_rail(p_net))?) } else { None };
            if let Some(li) = n_li {
                if n_net == VSS {
                    cell.add(tech::LI, rect(li.x0, RAIL_LI.0, li.x1, li.y1)?);
                }
            }
            if let Some(li) = p_li {
                if p_net == VDD {
                    cell.add(tech::LI, rect(li.x0, li.y0, li.x1, height - RAIL_LI.0)?);
                }
            }
            let n_routed = col.n.contacted() && !is_rail(n_net);
            let p_routed = col.p.contacted() && !is_rail(p_net);
            let stub = |y0: i64, y1: i64| rect(centre - STUB_W / 2, y0, centre + STUB_W / 2, y1);
            let (n0, p1) = (n0 - STUB_PAST, p1 + STUB_PAST);
            match (n_routed, p_routed) {
                (true, true) if n_net == p_net => stubs.push(Stub { net: n_net.into(), rect: stub(n0, p1)? }),
                (true, true) => {
                    stubs.push(Stub { net: n_net.into(), rect: stub(n0, frame.centre() - rule::MET1_SPACE / 2)? });
                    stubs.push(Stub { net: p_net.into(), rect: stub(frame.centre() + rule::MET1_SPACE / 2, p1)? });
                }
                (true, false) => stubs.push(Stub { net: n_net.into(), rect: stub(n0, p1)? }),
                (false, true) => stubs.push(Stub { net: p_net.into(), rect: stub(n0, p1)? }),
                (false, false) => {}
            }
        }

        // Gates
        for (index, g) in segment.gates.iter().enumerate() {
            let (gx0, gx1) = (column_x[index].1, column_x[index + 1].0);
            let centre = (gx0 + gx1) / 2;
            if (gx1 - gx0) % 10 != 0 {
                return Err(Error::Layout(format!("{}: L of {} must be a multiple of 10 nm", name, g.n_device)));
            }
            let stub = |y0: i64, y1: i64| rect(centre - STUB_W / 2, y0, centre + STUB_W / 2, y1);
            let (n0, p1) = (n0 - STUB_PAST, p1 + STUB_PAST);
            if g.split() {
                let (n_poly, n_met1) = pad(&mut cell, centre, n1 + SPLIT_PAD_FROM_DIFF)?;
                let (p_poly, p_met1) = pad(&mut cell, centre, p0 - SPLIT_PAD_FROM_DIFF - rule::LICON)?;
                pad_licons.push(n_poly.grow(-rule::POLY_ENC_LICON));
                pad_licons.push(p_poly.grow(-rule::POLY_ENC_LICON));
                let n_line = rect(gx0, n0 - rule::POLY_ENDCAP, gx1, n_poly.y1)?;
                let p_line = rect(gx0, p_poly.y0, gx1, p1 + rule::POLY_ENDCAP)?;
                cell.add(tech::POLY, n_line);
                cell.add(tech::POLY, p_line);
                polys.extend([(gate_index, n_line), (gate_index, n_poly), (gate_index, p_line), (gate_index, p_poly)]);
                match g.n_net.as_str() {
                    VSS => cell.add(tech::MET1, stub(0, n_met1.y1)?),
                    VDD => return Err(Error::Layout(format!("{}: the n half of {} cannot reach vdd", name, g.n_device))),
                    other => stubs.push(Stub { net: other.into(), rect: stub(n0, n_met1.y1)? }),
                }
                match g.p_net.as_str() {
                    VDD => cell.add(tech::MET1, stub(p_met1.y0, height)?),
                    VSS => return Err(Error::Layout(format!("{}: the p half of {} cannot reach vss", name, g.p_device))),
                    other => stubs.push(Stub { net: other.into(), rect: stub(p_met1.y0, p1)? }),
                }
            } else {
                let offset = match g.n_net.as_str() {
                    VDD => PAD_OFFSET,
                    VSS => -PAD_OFFSET,
                    _ if gate_index % 2 == 0 => -PAD_OFFSET,
                    _ => PAD_OFFSET,
                };
                let (poly, met1) = pad(&mut cell, centre, frame.centre() + offset - rule::LICON / 2)?;
                pad_licons.push(poly.grow(-rule::POLY_ENC_LICON));
                let line = rect(gx0, n0 - rule::POLY_ENDCAP, gx1, p1 + rule::POLY_ENDCAP)?;
                cell.add(tech::POLY, line);
                polys.extend([(gate_index, line), (gate_index, poly)]);
                match g.n_net.as_str() {
                    VDD => cell.add(tech::MET1, stub(met1.y0, height)?),
                    VSS => cell.add(tech::MET1, stub(0, met1.y1)?),
                    other => stubs.push(Stub { net: other.into(), rect: stub(n0, p1)? }),
                }
            }
            gate_index += 1;
        }
    }
    let width = (x + MARGIN).max(spec.min_width);
    let width = width + (rule::GRID - width % rule::GRID) % rule::GRID;

    // Poly spacing between gates (poly.2)
    for (a, (ga, ra)) in polys.iter().enumerate() {
        for (gb, rb) in polys.iter().skip(a + 1) {
            if ga != gb && ra.distance_squared(rb) < (rule::POLY_SPACE as i128).pow(2) {
                return Err(Error::Layout(format!("{}: gate pads {} and {} come within {} nm", name, ga, gb, rule::POLY_SPACE)));
            }
        }
    }

    // Rails, taps, implants and well
    for (y_rail, y_tap, flip) in [(0, TAP, false), (height - RAIL, (height - TAP.1, height - TAP.0), true)] {
        cell.add(tech::MET1, rect(0, y_rail, width, y_rail + RAIL)?);
        let li = if flip { (height - RAIL_LI.1, height - RAIL_LI.0) } else { RAIL_LI };
        cell.add(tech::LI, rect(0, li.0, width, li.1)?);
        cell.add(tech::TAP, rect(TAP_INSET, y_tap.0, width - TAP_INSET, y_tap.1)?);
        let inset = rule::LICON_PITCH / 2;
        let tap_cut_inset = TAP_INSET + rule::RING_CUT_FROM_CORNER;
        for cx in cut_array(tap_cut_inset, width - tap_cut_inset, rule::LICON, rule::LICON_PITCH).unwrap_or_default() {
            let licon_y = (y_tap.0 + y_tap.1 - rule::LICON) / 2;
            cell.add(tech::LICON, rect(cx, licon_y, cx + rule::LICON, licon_y + rule::LICON)?);
        }
        for cx in cut_array(inset, width - inset, rule::MCON, rule::MCON_PITCH).unwrap_or_default() {
            let mcon_y = (li.0 + li.1 - rule::MCON) / 2;
            cell.add(tech::MCON, rect(cx, mcon_y, cx + rule::MCON, mcon_y + rule::MCON)?);
        }
    }
    cell.add(tech::PSDM, rect(0, 0, width, TAP_IMPLANT)?);
    cell.add(tech::NSDM, rect(0, height - TAP_IMPLANT, width, height)?);
    cell.add(tech::NSDM, rect(0, n0 - rule::IMPLANT_ENC, width, n1 + rule::IMPLANT_ENC)?);
    cell.add(tech::PSDM, rect(0, p0 - rule::IMPLANT_ENC, width, p1 + rule::IMPLANT_ENC)?);
    cell.add(tech::NWELL, rect(0, p0 - rule::NWELL_ENC, width, height)?);
    if let (Some(low), Some(high)) = (pad_licons.iter().map(|r| r.y0).min(), pad_licons.iter().map(|r| r.y1).max()) {
        cell.add(tech::NPC, rect(0, low - rule::NPC_ENC_LICON, width, high + rule::NPC_ENC_LICON)?);
    }

    // Stubs
    for stub in &stubs {
        cell.add(tech::MET1, stub.rect);
    }

    // Routing
    route(&mut cell, &frame, &stubs, buses)?;

    // Devices
    for device in devices(spec)? {
        cell.netlist.devices.push(device);
    }

    // Ports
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
                    .ok_or_else(|| Error::Layout(format!("{}: port {} has no stub", name, other)))?;
                cell.pin(other, tech::MET1, stub.rect, PinUse::Signal)?;
            }
        }
    }
    Ok(Row { cell, width, height, stubs })
}

/// Transistors of the row, fingers of one name summed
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

/// One met2 track of a net
#[derive(Debug, Clone)]
struct Track {
    x0: i64,
    x1: i64,
    level: i64,
}

/// Every net of two or more stubs, or with a bus, on met2 tracks: one track where a level fits
/// all its stubs, else one track below and one above, both through a stub that reaches the two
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

        // Split below and above the band centre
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

/// A standalone logic cell of the library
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

/// Logic kinds of `prim logic`
pub const KINDS: &[&str] = &["inv1", "inv2", "inv4", "nand2", "nor2", "tg", "cap1", "dff"];

/// Strip widths of every logic row
pub const WN: i64 = 1000;
pub const WP: i64 = 1500;
