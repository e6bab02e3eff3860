//! Resistor strings

use crate::cell::{Cell, PinUse};
use crate::error::{Error, Result};
use crate::geom::{bbox, um, Rect};
use crate::netlist::{fmt_um, Device as NetDevice};
use crate::passive::{res_high_po, Corner};
use crate::prim::contact::cut_grid;
use crate::prim::ring::{self, RingKind};
use crate::tech::{self, rule};

pub const DEVICE: &str = "res_high_po";
pub const MIN_TAPS: u32 = 2;
pub const MAX_TAPS: u32 = 64;
pub const MAX_BASE: u32 = 1000;
pub const MAX_COLUMNS: u32 = 255;
pub const MAX_L_NM: i64 = 100_000;

/// One drawn res_high_po with its two heads
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Unit {
    pub w_nm: i64,
    pub l_nm: i64,
}

impl Unit {
    pub fn widths() -> String {
        res_high_po::WIDTHS_NM.iter().map(|(w, _)| fmt_um(*w)).collect::<Vec<_>>().join(", ")
    }

    /// A width of the kit's res_high_po models
    pub fn is_width(w_nm: i64) -> bool {
        res_high_po::WIDTHS_NM.iter().any(|(w, _)| *w == w_nm)
    }

    pub fn new(w_nm: i64, l_nm: i64) -> Result<Unit> {
        if !Unit::is_width(w_nm) {
            return Err(Error::Value(format!("{} um is not a width of the kit's res_high_po: {}", fmt_um(w_nm), Unit::widths())));
        }
        if !(rule::RES_L_MIN..=MAX_L_NM).contains(&l_nm) || l_nm % rule::GRID != 0 {
            return Err(Error::Value(format!("{} um is not a body length from {} to {} um", fmt_um(l_nm), fmt_um(rule::RES_L_MIN), fmt_um(MAX_L_NM))));
        }
        Ok(Unit { w_nm, l_nm })
    }

    pub fn model(&self) -> &'static str {
        res_high_po::WIDTHS_NM.iter().find(|(w, _)| *w == self.w_nm).map(|(_, model)| *model).expect("checked in new")
    }

    pub fn ohms(&self, corner: &Corner) -> f64 {
        res_high_po::ohms(um(self.w_nm), um(self.l_nm), corner)
    }

    /// Poly from end to end
    fn height(&self) -> i64 {
        2 * rule::RES_HEAD + self.l_nm
    }

    fn pitch(&self) -> i64 {
        self.w_nm + rule::RES_SPACE
    }
}

/// A serpentine of equal units: `base` units under `taps` taps one unit apart
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct StringSpec {
    pub unit: Unit,
    pub taps: u32,
    pub base: u32,
    /// Units in a row, odd so that every row ends at its top
    pub columns: u32,
}

impl StringSpec {
    /// The tapped units in one row, or one more to make it odd
    pub fn default_columns(taps: u32) -> u32 {
        let tapped = taps.saturating_sub(1).max(1);
        if tapped % 2 == 1 { tapped } else { tapped + 1 }
    }

    pub fn new(unit: Unit, taps: u32, base: u32, columns: Option<u32>) -> Result<StringSpec> {
        if !(MIN_TAPS..=MAX_TAPS).contains(&taps) {
            return Err(Error::Value(format!("{} taps: a string has {} to {}", taps, MIN_TAPS, MAX_TAPS)));
        }
        if base > MAX_BASE {
            return Err(Error::Value(format!("a base of {} units: at most {}", base, MAX_BASE)));
        }
        let columns = columns.unwrap_or_else(|| StringSpec::default_columns(taps));
        if columns % 2 == 0 || !(1..=MAX_COLUMNS).contains(&columns) {
            return Err(Error::Value(format!("{} units a row: an odd number from 1 to {}", columns, MAX_COLUMNS)));
        }
        Ok(StringSpec { unit, taps, base, columns })
    }

    /// Units from the bottom to the highest tap
    pub fn units(&self) -> u32 {
        self.base + self.taps - 1
    }

    pub fn rows(&self) -> u32 {
        self.units().div_ceil(self.columns)
    }

    /// Net of node `index`, counted from the bottom
    pub fn node(&self, index: u32) -> String {
        if index >= self.base {
            format!("t{}", index - self.base)
        } else if index == 0 {
            "bot".to_string()
        } else {
            format!("n{}", index)
        }
    }

    /// Highest tap first, then bot, then vss
    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = (0..self.taps).rev().map(|tap| format!("t{}", tap)).collect();
        if self.base > 0 {
            ports.push("bot".to_string());
        }
        ports.push("vss".to_string());
        ports
    }

    pub fn default_name(&self) -> String {
        if self.base > 0 { format!("string{}_base{}", self.taps, self.base) } else { format!("string{}", self.taps) }
    }

    pub fn total_ohms(&self, corner: &Corner) -> f64 {
        self.units() as f64 * self.unit.ohms(corner)
    }

    /// Row and column of unit `index`; column 0 holds the left dummies
    fn place(&self, index: u32) -> (u32, u32) {
        let (row, slot) = (index / self.columns, index % self.columns);
        let column = if row % 2 == 0 { slot } else { self.columns - 1 - slot };
        (row, column + 1)
    }

    /// Unit `index` runs upwards
    fn upwards(&self, index: u32) -> bool {
        (index % self.columns) % 2 == 0
    }

    /// SPICE parameters for a bench: the units and one unit's resistance at temperature t
    pub fn design_text(&self, name: &str, generator: &str) -> String {
        format!(
            "* {} design values -- generated by eisen-loom {} ({}); do not edit\n\
             .param design_units = {}\n\
             .func design_unit_ohm(t) {{{}}}\n",
            name,
            env!("CARGO_PKG_VERSION"),
            generator,
            self.units(),
            res_high_po::spice_ohms(um(self.unit.w_nm), um(self.unit.l_nm))
        )
    }
}

/// Heads of one strip, bottom and top
struct Strip {
    bottom: Rect,
    top: Rect,
}

/// Poly, body marker, head contacts and head li of one unit
fn draw_strip(cell: &mut Cell, unit: &Unit, x0: i64, y0: i64) -> Result<Strip> {
    let height = unit.height();
    cell.add(tech::POLY, Rect::new(x0, y0, x0 + unit.w_nm, y0 + height)?);
    cell.add(tech::POLYRES, Rect::new(x0, y0 + rule::RES_HEAD, x0 + unit.w_nm, y0 + rule::RES_HEAD + unit.l_nm)?);
    let licon_x0 = x0 + (unit.w_nm - rule::RES_LICON_W) / 2;
    let bottom = Rect::new(x0, y0, x0 + unit.w_nm, y0 + rule::RES_HEAD)?;
    let top = Rect::new(x0, y0 + height - rule::RES_HEAD, x0 + unit.w_nm, y0 + height)?;
    for head in [bottom, top] {
        let licon_y0 = head.y0 + rule::POLY_ENC_LICON;
        cell.add(tech::LICON, Rect::new(licon_x0, licon_y0, licon_x0 + rule::RES_LICON_W, licon_y0 + rule::RES_LICON_L)?);
        cell.add(tech::LI, head);
    }
    Ok(Strip { bottom, top })
}

/// Mcons over `li` and the met1 around them
fn pad(cell: &mut Cell, li: &Rect) -> Result<Rect> {
    let cuts = cut_grid(cell, tech::MCON, &li.grow(-rule::LI_ENC_MCON_END), rule::MCON, rule::MCON_PITCH)?;
    Ok(cuts.grow(rule::MET1_ENC_MCON_END))
}

/// The string, its dummies and a p+ ring on vss
pub fn string(name: &str, spec: &StringSpec, generator: &str) -> Result<Cell> {
    let ports = spec.ports();
    let port_refs: Vec<&str> = ports.iter().map(|port| port.as_str()).collect();
    let mut cell = Cell::new(name, &port_refs, generator);
    let unit = spec.unit;
    let (pitch, row_pitch) = (unit.pitch(), unit.height() + rule::RES_ROW_GAP);
    let (units, rows, columns) = (spec.units(), spec.rows(), spec.columns);

    // Strips, units and dummies
    let mut strips: Vec<Vec<Strip>> = Vec::new();
    for row in 0..rows {
        let mut line = Vec::new();
        for column in 0..columns + 2 {
            line.push(draw_strip(&mut cell, &unit, column as i64 * pitch, row as i64 * row_pitch)?);
        }
        strips.push(line);
    }
    let mut used = vec![vec![false; columns as usize + 2]; rows as usize];
    for index in 0..units {
        let (row, column) = spec.place(index);
        used[row as usize][column as usize] = true;
    }

    // Heads of every node
    let mut heads: Vec<Vec<Rect>> = vec![Vec::new(); units as usize + 1];
    for index in 0..units {
        let (row, column) = spec.place(index);
        let strip = &strips[row as usize][column as usize];
        let (low, high) = if spec.upwards(index) { (strip.bottom, strip.top) } else { (strip.top, strip.bottom) };
        heads[index as usize].push(low);
        heads[index as usize + 1].push(high);
    }

    // Junctions and pads
    for (index, node_heads) in heads.iter().enumerate() {
        let joined = bbox(node_heads.iter()).ok_or_else(|| Error::Layout(format!("{}: node {} has no head", name, index)))?;
        if node_heads.len() > 1 {
            cell.add(tech::LI, joined);
        }
        let net = spec.node(index as u32);
        if ports.contains(&net) {
            let met1 = pad(&mut cell, &joined)?;
            cell.pin(&net, tech::MET1, met1, PinUse::Analog)?;
        }
    }

    // Units
    for index in 0..units {
        cell.netlist.devices.push(NetDevice::Res {
            name: format!("R{}", index),
            model: unit.model().to_string(),
            ends: [spec.node(index), spec.node(index + 1)],
            body: "vss".to_string(),
            l_nm: unit.l_nm,
        });
    }

    // Implants and markers over all strips
    let poly = bbox(cell.shapes.iter().filter(|shape| shape.layer == tech::POLY).map(|shape| &shape.rect)).expect("strips were drawn");
    let rpm = poly.grow(rule::RPM_ENC_POLY);
    cell.add(tech::RPM, rpm);
    cell.add(tech::PSDM, rpm);
    cell.add(tech::NPC, poly.grow(rule::NPC_ENC_RES));

    // Ring on vss
    let drawn = ring::draw(&mut cell, RingKind::P, rpm.grow(rule::RES_RING_GAP))?;
    cell.pin("vss", tech::MET1, drawn.met1[0], PinUse::Ground)?;

    // Dummies, tied to the ring in groups
    let mut dummy = 0;
    for (row, line) in used.iter().enumerate() {
        let mut column = 0;
        while column < line.len() {
            if line[column] {
                column += 1;
                continue;
            }
            let first = column;
            while column < line.len() && !line[column] {
                column += 1;
            }
            let group = &strips[row][first..column];
            for from_top in [false, true] {
                let li = bbox(group.iter().map(|strip| if from_top { &strip.top } else { &strip.bottom })).expect("a group holds a strip");
                cell.add(tech::LI, li);
                let met1 = pad(&mut cell, &li)?;
                cell.add(tech::MET1, met1);
                let strap = if first == 0 {
                    Rect::new(drawn.inner.x0 - rule::RING_MET1_W, met1.y0, met1.x1, met1.y1)?
                } else if column == line.len() {
                    Rect::new(met1.x0, met1.y0, drawn.inner.x1 + rule::RING_MET1_W, met1.y1)?
                } else {
                    return Err(Error::Layout(format!("{}: dummies in row {} reach neither ring side", name, row)));
                };
                cell.add(tech::MET1, strap);
            }
            for _ in first..column {
                cell.netlist.devices.push(NetDevice::Res {
                    name: format!("D{}", dummy),
                    model: unit.model().to_string(),
                    ends: ["vss".to_string(), "vss".to_string()],
                    body: "vss".to_string(),
                    l_nm: unit.l_nm,
                });
                dummy += 1;
            }
        }
    }

    cell.normalize();
    cell.check()?;
    Ok(cell)
}
