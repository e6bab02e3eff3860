//! Unary current-source array

use std::collections::BTreeMap;

use crate::cell::{Cell, Note, PinUse};
use crate::error::{Error, Result};
use crate::geom::{snap_down, snap_up, Rect};
use crate::netlist::Device as NetDevice;
use crate::prim::contact::{via1, via1_over};
use crate::prim::ring::{self, RingKind};
use crate::tech::{self, rule};
use crate::tiler::order::{Placement, Segment};

/// Width of via-carrying wires
const WIRE: i64 = rule::TRACK_W;
const PITCH: i64 = rule::TRACK_PITCH;
const HALF_VIA: i64 = rule::VIA1 / 2;
/// Via1 centre to wire end
const VIA_END: i64 = HALF_VIA + rule::MET1_ENC_VIA1_END;
/// Pin met2 past the ring
const PIN_REACH: i64 = 500;
/// Drawn: vss bus width, kept under m1.3ab's 3 um [KL]
const VSS_BUS_W: i64 = 2800;

/// Routing lanes in unit coordinates
#[derive(Debug, Clone)]
struct Lanes {
    width: i64,
    height: i64,
    out: Rect,
    vbn: Rect,
    vcn: Rect,
    vss: Rect,
    vbn_rail: (i64, i64),
    vcn_rail: (i64, i64),
    stub: (i64, i64),
    lowest_met1: i64,
    highest_met1: i64,
    /// First track x, track count
    track0: i64,
    tracks: usize,
}

fn pin_rect(unit: &Cell, name: &str) -> Result<Rect> {
    let pieces: Vec<&Rect> = unit.pins.iter().filter(|pin| pin.name == name && pin.layer == tech::MET1).map(|pin| &pin.rect).collect();
    match pieces.as_slice() {
        [one] => Ok(**one),
        _ => Err(Error::Layout(format!("unit {}: port {} needs one met1 pin, it has {}", unit.name, name, pieces.len()))),
    }
}

impl Lanes {
    fn of(unit: &Cell) -> Result<Lanes> {
        let bound = unit.bbox().ok_or_else(|| Error::Layout(format!("unit {}: empty", unit.name)))?;
        if bound.x0 != 0 || bound.y0 != 0 {
            return Err(Error::Layout(format!("unit {}: not at the origin", unit.name)));
        }
        let (out, vbn, vcn, vss) = (pin_rect(unit, "out")?, pin_rect(unit, "vbn")?, pin_rect(unit, "vcn")?, pin_rect(unit, "vss")?);
        let met1: Vec<Rect> = unit.shapes.iter().filter(|shape| shape.layer == tech::MET1).map(|shape| shape.rect).collect();
        let lowest_met1 = met1.iter().map(|rect| rect.y0).min().unwrap_or(0);
        let highest_met1 = met1.iter().map(|rect| rect.y1).max().unwrap_or(0);
        let centre = snap_down((out.y0 + out.y1) / 2);
        let lanes = Lanes {
            width: bound.width(),
            height: bound.height(),
            out,
            vbn,
            vcn,
            vss,
            vbn_rail: (vbn.y1 - WIRE, vbn.y1),
            vcn_rail: (vcn.y0, vcn.y0 + WIRE),
            stub: (centre - WIRE / 2, centre + WIRE / 2),
            lowest_met1,
            highest_met1,
            track0: 0,
            tracks: 0,
        };
        let track0 = snap_up((vss.x1 + rule::MET2_SPACE + WIRE / 2).max(vss.x1 + rule::MET1_SPACE + VIA_END));
        let last = (lanes.width + vss.x0 - rule::MET2_SPACE - WIRE / 2).min(lanes.width + vss.x0 - rule::MET1_SPACE - VIA_END);
        // End columns give two tracks to the bias trunks
        if last < track0 + 2 * PITCH {
            return Err(Error::Layout(format!("unit {}: room for fewer than 3 met2 tracks beside vss", unit.name)));
        }
        let lanes = Lanes { track0, tracks: ((last - track0) / PITCH + 1) as usize, ..lanes };

        // Lane clearance
        let rail = |y: (i64, i64)| Rect::new(0, y.0, lanes.width, y.1);
        lanes.clear(&met1, &rail(lanes.vbn_rail)?, &vbn, "the vbn rail")?;
        lanes.clear(&met1, &rail(lanes.vcn_rail)?, &vcn, "the vcn rail")?;
        let stub = Rect::new(vss.x1 + rule::MET1_SPACE, lanes.stub.0, out.x1, lanes.stub.1)?;
        lanes.clear(&met1, &stub, &out, "the output stub")?;
        if lanes.stub.0 < out.y0 || lanes.stub.1 > out.y1 {
            return Err(Error::Layout(format!("unit {}: the output stub does not fit on out", unit.name)));
        }
        Ok(lanes)
    }

    /// Touching met1 inside `own`, the rest spaced
    fn clear(&self, met1: &[Rect], lane: &Rect, own: &Rect, what: &str) -> Result<()> {
        for rect in met1 {
            let touches = lane.distance_squared(rect) == 0;
            let spaced = lane.distance_squared(rect) >= (rule::MET1_SPACE as i128).pow(2);
            if (touches && !own.contains(rect)) || (!touches && !spaced) {
                return Err(Error::Layout(format!("{} of the unit comes too near its met1 at {:?}", what, rect)));
            }
        }
        Ok(())
    }

    fn track_x(&self, column_origin: i64, track: usize) -> i64 {
        column_origin + self.track0 + track as i64 * PITCH
    }

    /// Dummy gate and drain ties
    fn ties(&self) -> Result<Vec<Rect>> {
        let (out, vbn, vcn, vss) = (self.out, self.vbn, self.vcn, self.vss);
        Ok(vec![
            Rect::new(vss.x0, self.stub.0, out.x1, self.stub.1)?,
            Rect::new(vss.x0, vss.y1 - WIRE, vss.x1, vbn.y1)?,
            Rect::new(vss.x0, vbn.y0, vbn.x0 + WIRE, vbn.y1)?,
            Rect::new(vcn.x0, vcn.y0, out.x1, vcn.y1)?,
            Rect::new(out.x0, vcn.y0, out.x1, out.y0 + WIRE)?,
        ])
    }
}

fn wire_x(x: i64, y0: i64, y1: i64) -> Result<Rect> {
    Rect::new(x - WIRE / 2, y0, x + WIRE / 2, y1)
}

/// Ring on the vss buses
fn guard_ring(cell: &mut Cell, inner: Rect, buses: &[Rect]) -> Result<()> {
    let ring = ring::draw(cell, RingKind::P, inner)?;
    let (left, right) = (ring.met1[2], ring.met1[3]);
    for bus in buses {
        cell.add(tech::MET1, Rect::new(left.x0, bus.y0, bus.x0 + WIRE, bus.y1)?);
        cell.add(tech::MET1, Rect::new(bus.x1 - WIRE, bus.y0, right.x1, bus.y1)?);
    }
    Ok(())
}

/// Routed unary array
pub fn unary_array(name: &str, unit: &Cell, placement: &Placement, generator: &str) -> Result<Cell> {
    let mut array = Tiling::new(name, unit, placement, generator)?;
    array.place_units()?;
    array.bias_rails()?;
    array.output_buses()?;
    array.top_channel()?;
    array.vss_straps()?;
    array.ring_and_pins()?;
    let mut cell = array.cell;
    cell.normalize();
    cell.check()?;
    Ok(cell)
}

/// Array state between steps
struct Tiling<'a> {
    unit: &'a Cell,
    placement: &'a Placement,
    lanes: Lanes,
    cell: Cell,
    outs: Vec<Segment>,
    /// Track by column and segment
    track_of: BTreeMap<(u32, Segment), usize>,
    vbn_trunks: Vec<i64>,
    vcn_trunks: Vec<i64>,
    /// Highest output via per track
    track_top: BTreeMap<(u32, Segment), i64>,
    /// Lowest rail via per trunk
    trunk_bottom: BTreeMap<i64, i64>,
    vss_bus: Option<Rect>,
    top_bus: Option<Rect>,
    /// (net, x, via top)
    exit_stubs: Vec<(String, i64, i64)>,
    /// (net, x, via top), left trunk first
    trunk_tops: Vec<(&'static str, i64, i64)>,
    straps: Vec<Rect>,
}

impl<'a> Tiling<'a> {
    fn new(name: &str, unit: &'a Cell, placement: &'a Placement, generator: &str) -> Result<Tiling<'a>> {
        for port in ["out", "vbn", "vcn", "vss"] {
            if !unit.netlist.ports.iter().any(|name| name == port) {
                return Err(Error::Layout(format!("unit {} has no port {}", unit.name, port)));
            }
        }
        if unit.netlist.ports.len() != 4 {
            return Err(Error::Layout(format!("unit {}: ports out vbn vcn vss only", unit.name)));
        }
        let lanes = Lanes::of(unit)?;
        if (lanes.width, lanes.height) != placement.pitch {
            return Err(Error::Layout(format!("the placement's pitch {:?} is not the unit's {} x {}", placement.pitch, lanes.width, lanes.height)));
        }

        // Array ports
        let outs = placement.outs.clone();
        let mut ports: Vec<String> = outs.iter().map(|segment| segment.name()).collect();
        ports.extend(["vbn", "vcn", "vss"].map(String::from));
        let port_names: Vec<&str> = ports.iter().map(|port| port.as_str()).collect();
        let mut cell = Cell::new(name, &port_names, generator);
        cell.netlist.children.push(unit.netlist.clone());

        // Tracks of each active column
        let mut track_of: BTreeMap<(u32, Segment), usize> = BTreeMap::new();
        for col in 0..placement.cols {
            let present = placement.column_segments(col);
            let room = if col == 0 || col == placement.cols - 1 { lanes.tracks - 2 } else { lanes.tracks };
            if present.len() > room {
                return Err(Error::Layout(format!("column {} holds {} segments and has {} met2 tracks", col, present.len(), room)));
            }
            for (track, segment) in present.into_iter().enumerate() {
                track_of.insert((col, segment), track);
            }
        }

        // Bias trunks
        let trunk_columns = [1, placement.cols];
        let trunks = |track: usize| -> Vec<i64> { trunk_columns.iter().map(|gc| lanes.track_x(*gc as i64 * lanes.width, track)).collect() };
        let (vbn_trunks, vcn_trunks) = (trunks(lanes.tracks - 1), trunks(lanes.tracks - 2));
        Ok(Tiling {
            unit,
            placement,
            lanes,
            cell,
            outs,
            track_of,
            vbn_trunks,
            vcn_trunks,
            track_top: BTreeMap::new(),
            trunk_bottom: BTreeMap::new(),
            vss_bus: None,
            top_bus: None,
            exit_stubs: Vec::new(),
            trunk_tops: Vec::new(),
            straps: Vec::new(),
        })
    }

    fn grid(&self) -> (u32, u32) {
        (self.placement.rows + 2, self.placement.cols + 2)
    }

    /// Grid segment, None if dummy
    fn active(&self, grid_row: u32, grid_col: u32) -> Option<Segment> {
        let placement = self.placement;
        let inside = (1..=placement.rows).contains(&grid_row) && (1..=placement.cols).contains(&grid_col);
        inside.then(|| placement.at(grid_row - 1, grid_col - 1)).filter(|segment| *segment != Segment::Spare)
    }

    /// Unit nets in port order
    fn nets_of(&self, out: &str, vbn: &str, vcn: &str) -> Vec<String> {
        self.unit
            .netlist
            .ports
            .iter()
            .map(|port| match port.as_str() {
                "out" => out,
                "vbn" => vbn,
                "vcn" => vcn,
                _ => "vss",
            })
            .map(String::from)
            .collect()
    }

    /// Units, dummies and output stubs
    fn place_units(&mut self) -> Result<()> {
        let (w, h) = (self.lanes.width, self.lanes.height);
        let (grid_rows, grid_cols) = self.grid();
        let ties = self.lanes.ties()?;
        for grid_row in 0..grid_rows {
            for grid_col in 0..grid_cols {
                let (ox, oy) = (grid_col as i64 * w, grid_row as i64 * h);
                for shape in &self.unit.shapes {
                    self.cell.add(shape.layer, shape.rect.shift(ox, oy));
                }
                via1_over(&mut self.cell, &self.lanes.vss.shift(ox, oy), rule::MET1_ENC_VIA1_END)?;
                match self.active(grid_row, grid_col) {
                    None => {
                        for tie in &ties {
                            self.cell.add(tech::MET1, tie.shift(ox, oy));
                        }
                        let nets = self.nets_of("vss", "vss", "vss");
                        self.cell.netlist.devices.push(NetDevice::Instance { name: format!("D{}_{}", grid_row, grid_col), subckt: self.unit.name.clone(), nets });
                    }
                    Some(segment) => {
                        let col = grid_col - 1;
                        let lanes = &self.lanes;
                        let x = lanes.track_x(ox, self.track_of[&(col, segment)]);
                        let y = oy + (lanes.stub.0 + lanes.stub.1) / 2;
                        let out = lanes.out.shift(ox, oy);
                        let stub = Rect::new((x - VIA_END).min(out.x0), oy + lanes.stub.0, (x + VIA_END).max(out.x1), oy + lanes.stub.1)?;
                        self.cell.add(tech::MET1, stub);
                        via1(&mut self.cell, x, y)?;
                        let top = self.track_top.entry((col, segment)).or_insert(y);
                        *top = (*top).max(y);
                        let nets = self.nets_of(&segment.name(), "vbn", "vcn");
                        self.cell.netlist.devices.push(NetDevice::Instance { name: format!("U{}_{}", grid_row - 1, col), subckt: self.unit.name.clone(), nets });
                    }
                }
            }
        }
        Ok(())
    }

    /// Bias rails over active runs
    fn bias_rails(&mut self) -> Result<()> {
        let (w, h) = (self.lanes.width, self.lanes.height);
        let placement = self.placement;
        for row in 0..placement.rows {
            let oy = (row as i64 + 1) * h;
            let mut col = 0;
            while col < placement.cols {
                if placement.at(row, col) == Segment::Spare {
                    col += 1;
                    continue;
                }
                let start = col;
                while col < placement.cols && placement.at(row, col) != Segment::Spare {
                    col += 1;
                }
                let (x0, x1) = ((start as i64 + 1) * w, (col as i64 + 1) * w);
                for (rail, trunks) in [(self.lanes.vbn_rail, &self.vbn_trunks), (self.lanes.vcn_rail, &self.vcn_trunks)] {
                    let fed: Vec<i64> = trunks.iter().copied().filter(|x| *x > x0 && *x < x1).collect();
                    let end = fed.iter().map(|x| x + VIA_END).max().unwrap_or(x1).max(x1);
                    self.cell.add(tech::MET1, Rect::new(x0, oy + rail.0, end, oy + rail.1)?);
                    if fed.is_empty() {
                        return Err(Error::Layout(format!("row {}: the rail over columns {} to {} reaches no bias trunk", row, start, col - 1)));
                    }
                    let y = oy + (rail.0 + rail.1) / 2;
                    for x in fed {
                        via1(&mut self.cell, x, y)?;
                        let bottom = self.trunk_bottom.entry(x).or_insert(y);
                        *bottom = (*bottom).min(y);
                    }
                }
            }
        }
        Ok(())
    }

    /// Output exits along the bottom
    fn exits(&self) -> Result<Vec<i64>> {
        let lanes = &self.lanes;
        let (_, grid_cols) = self.grid();
        let vss_middle = snap_down((lanes.vss.x0 + lanes.vss.x1) / 2);
        let mut slots: Vec<i64> = Vec::new();
        for grid_col in 0..grid_cols {
            let ox = grid_col as i64 * lanes.width;
            slots.extend([ox + vss_middle - PITCH / 2, ox + vss_middle + PITCH / 2]);
            if grid_col == 0 || grid_col == grid_cols - 1 {
                slots.extend((0..lanes.tracks).map(|track| lanes.track_x(ox, track)));
            }
        }
        slots.sort();
        let count = self.outs.len();
        if slots.len() < count {
            return Err(Error::Layout(format!("{} outputs and {} exits below the array", count, slots.len())));
        }
        let (left, span) = (slots[0], slots[slots.len() - 1] - slots[0]);
        let mut exits: Vec<i64> = Vec::new();
        for index in 0..count {
            let target = left + span * (2 * index as i64 + 1) / (2 * count as i64);
            let nearest = slots.iter().copied().filter(|slot| exits.last().map_or(true, |last| slot > last)).min_by_key(|slot| (slot - target).abs());
            exits.push(nearest.ok_or_else(|| Error::Layout(format!("no exit left for output {}", index)))?);
        }
        Ok(exits)
    }

    /// Bottom vss and output buses
    fn output_buses(&mut self) -> Result<()> {
        let (w, (_, grid_cols)) = (self.lanes.width, self.grid());

        // Vss bus
        let vss_bus_y1 = self.lanes.lowest_met1 - rule::MET1_SPACE;
        let vss_bus = Rect::new(0, vss_bus_y1 - VSS_BUS_W, grid_cols as i64 * w, vss_bus_y1)?;
        self.cell.add(tech::MET1, vss_bus);
        self.vss_bus = Some(vss_bus);
        let first_bus_y1 = vss_bus.y0 - 2 * (rule::MET2_ENC_VIA1_END - rule::MET2_ENC_VIA1) - rule::MET2_SPACE;

        // One bus per output
        let exits = self.exits()?;
        for (index, segment) in self.outs.clone().iter().enumerate() {
            let y1 = first_bus_y1 - index as i64 * PITCH;
            let y0 = y1 - WIRE;
            let y = (y0 + y1) / 2;
            let mut xs = vec![exits[index]];
            for col in 0..self.placement.cols {
                if let (Some(track), Some(top)) = (self.track_of.get(&(col, *segment)), self.track_top.get(&(col, *segment))) {
                    let x = self.lanes.track_x((col as i64 + 1) * w, *track);
                    self.cell.add(tech::MET2, wire_x(x, y - VIA_END, top + VIA_END)?);
                    via1(&mut self.cell, x, y)?;
                    xs.push(x);
                }
            }
            if xs.len() == 1 {
                return Err(Error::Layout(format!("segment {} has no unit", segment.name())));
            }
            let (low, high) = (*xs.iter().min().expect("one exit"), *xs.iter().max().expect("one exit"));
            self.cell.add(tech::MET1, Rect::new(low - VIA_END, y0, high + VIA_END, y1)?);
            via1(&mut self.cell, exits[index], y)?;
            self.exit_stubs.push((segment.name(), exits[index], y + VIA_END));
        }
        Ok(())
    }

    /// Bias lines, top vss bus
    fn top_channel(&mut self) -> Result<()> {
        let lanes = &self.lanes;
        let (grid_rows, grid_cols) = self.grid();
        let top = grid_rows as i64 * lanes.height + (lanes.highest_met1 - lanes.height) + rule::MET1_SPACE;
        let lines = [(top, top + WIRE), (top + PITCH, top + PITCH + WIRE)];
        let top_bus = Rect::new(0, lines[1].1 + rule::MET1_SPACE, grid_cols as i64 * lanes.width, lines[1].1 + rule::MET1_SPACE + VSS_BUS_W)?;
        self.cell.add(tech::MET1, top_bus);
        self.top_bus = Some(top_bus);
        for (net, line) in [("vbn", lines[0]), ("vcn", lines[1])] {
            let trunks = if net == "vbn" { self.vbn_trunks.clone() } else { self.vcn_trunks.clone() };
            let y = (line.0 + line.1) / 2;
            self.cell.add(tech::MET1, Rect::new(trunks[0] - VIA_END, line.0, trunks[1] + VIA_END, line.1)?);
            for x in trunks.iter() {
                via1(&mut self.cell, *x, y)?;
                self.trunk_tops.push((net, *x, y + VIA_END));
            }
        }
        Ok(())
    }

    /// Vss straps between the buses
    fn vss_straps(&mut self) -> Result<()> {
        let (vss_bus, top_bus) = (self.vss_bus.expect("bottom channel drawn"), self.top_bus.expect("top channel drawn"));
        let (_, grid_cols) = self.grid();
        for grid_col in 0..grid_cols {
            let bar = self.lanes.vss.shift(grid_col as i64 * self.lanes.width, 0);
            let strap = Rect::new(bar.x0, vss_bus.y0, bar.x1, top_bus.y1)?;
            self.cell.add(tech::MET2, strap);
            for bus in [vss_bus, top_bus] {
                via1_over(&mut self.cell, &Rect::new(bar.x0, bus.y0, bar.x1, bus.y1)?, rule::MET1_ENC_VIA1_END)?;
            }
            self.straps.push(strap);
        }
        Ok(())
    }

    /// Marker, ring and pins
    fn ring_and_pins(&mut self) -> Result<()> {
        // Marker and ring
        let cell = &mut self.cell;
        let marker = cell.bbox().ok_or_else(|| Error::Layout("empty array".into()))?;
        cell.add(tech::AREAID_ANALOG, marker);
        cell.notes.push(Note { layer: tech::AREAID_ANALOG, at: marker.label_point(), text: tech::MATCHED_ARRAY.into() });
        let inner = ring::inner_edge(cell, RingKind::P)?;
        guard_ring(cell, inner, &[self.vss_bus.expect("bottom channel drawn"), self.top_bus.expect("top channel drawn")])?;

        // Output pins below
        let (below, above) = (inner.y0 - rule::RING_TAP_W - PIN_REACH, inner.y1 + rule::RING_TAP_W + PIN_REACH);
        for (net, x, y1) in &self.exit_stubs {
            cell.add(tech::MET2, wire_x(*x, below, *y1)?);
            cell.pin(net, tech::MET2, wire_x(*x, below, below + PIN_REACH)?, PinUse::Analog)?;
        }

        // Bias pins above
        for (net, x, y) in &self.trunk_tops {
            let bottom = self.trunk_bottom.get(x).copied().ok_or_else(|| Error::Layout(format!("a {} trunk feeds no rail", net)))? - VIA_END;
            let left = *x == self.vbn_trunks[0] || *x == self.vcn_trunks[0];
            cell.add(tech::MET2, wire_x(*x, bottom, if left { above } else { *y })?);
            if left {
                cell.pin(net, tech::MET2, wire_x(*x, above - PIN_REACH, above)?, PinUse::Analog)?;
            }
        }

        // Vss pin above
        let middle = self.straps[self.straps.len() / 2];
        cell.add(tech::MET2, Rect::new(middle.x0, middle.y1 - WIRE, middle.x1, above)?);
        cell.pin("vss", tech::MET2, Rect::new(middle.x0, above - PIN_REACH, middle.x1, above)?, PinUse::Ground)?;
        Ok(())
    }
}

/// Areaid.analog marker rectangle
pub fn marker(cell: &Cell) -> Option<Rect> {
    cell.shapes.iter().find(|shape| shape.layer == tech::AREAID_ANALOG).map(|shape| shape.rect)
}
