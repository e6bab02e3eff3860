//! Guard rings

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::{bbox, Rect};
use crate::prim::contact::cut_array;
use crate::tech::{self, rule, Device, Layer};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum RingKind {
    P,
    /// n+ tap, n-well over all
    N,
}

impl RingKind {
    pub const NAMES: &'static str = "p, n";

    pub fn parse(text: &str) -> Option<RingKind> {
        match text {
            "p" => Some(RingKind::P),
            "n" => Some(RingKind::N),
            _ => None,
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            RingKind::P => "p",
            RingKind::N => "n",
        }
    }

    fn implant(&self) -> Layer {
        match self {
            RingKind::P => tech::PSDM,
            RingKind::N => tech::NSDM,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ring {
    /// Inner edge of the tap
    pub inner: Rect,
    /// Met1 bottom, top, left, right
    pub met1: [Rect; 4],
}

fn clearance(layer: Layer) -> Option<i64> {
    let value = match layer.name {
        "diff" | "tap" => rule::TAP_TO_DIFF,
        "nsdm" | "psdm" => rule::IMPLANT_ENC,
        "poly" | "licon" | "npc" => rule::RING_TO_POLY,
        "li1" => rule::LI_MIN - (rule::RING_TAP_W - rule::LI_MIN) / 2,
        "mcon" | "met1" => rule::MET1_SPACE,
        "nwell" => rule::NDIFF_TO_NWELL,
        _ => return None,
    };
    Some(value)
}

/// Bottom, top, left, right bars
fn bars(inner: &Rect, width: i64) -> Result<[Rect; 4]> {
    Ok([
        Rect::new(inner.x0 - width, inner.y0 - width, inner.x1 + width, inner.y0)?,
        Rect::new(inner.x0 - width, inner.y1, inner.x1 + width, inner.y1 + width)?,
        Rect::new(inner.x0 - width, inner.y0, inner.x0, inner.y1)?,
        Rect::new(inner.x1, inner.y0, inner.x1 + width, inner.y1)?,
    ])
}

pub fn inner_edge(cell: &Cell, kind: RingKind) -> Result<Rect> {
    let mut edges = Vec::new();
    for shape in &cell.shapes {
        if kind == RingKind::N && shape.layer == tech::NWELL {
            continue;
        }
        if let Some(by) = clearance(shape.layer) {
            edges.push(shape.rect.grow(by));
        }
    }
    bbox(edges.iter()).ok_or_else(|| Error::Layout(format!("{}: nothing to put a ring around", cell.name)))
}

pub fn draw(cell: &mut Cell, kind: RingKind, inner: Rect) -> Result<Ring> {
    // Tap bars
    let width = rule::RING_TAP_W;
    for rect in bars(&inner, width)? {
        cell.add(tech::TAP, rect);
    }

    // Implant, narrow gaps bridged
    let implant_inner = inner.grow(-rule::IMPLANT_ENC);
    let implant_bars = bars(&implant_inner, width + 2 * rule::IMPLANT_ENC)?;
    let mut bridges = Vec::new();
    for shape in cell.shapes.iter().filter(|shape| shape.layer == kind.implant()) {
        let (rect, edge) = (shape.rect, implant_inner);
        let candidates = [
            (edge.x0, rect.x0, Rect::new(edge.x0, rect.y0, rect.x0, rect.y1)),
            (rect.x1, edge.x1, Rect::new(rect.x1, rect.y0, edge.x1, rect.y1)),
            (edge.y0, rect.y0, Rect::new(rect.x0, edge.y0, rect.x1, rect.y0)),
            (rect.y1, edge.y1, Rect::new(rect.x0, rect.y1, rect.x1, edge.y1)),
        ];
        for (from, to, bridge) in candidates {
            if to > from && to - from < rule::IMPLANT_MIN {
                bridges.push(bridge?);
            }
        }
    }
    for rect in implant_bars.into_iter().chain(bridges) {
        cell.add(kind.implant(), rect);
    }

    // Cuts clear of the corners
    let margin = rule::RING_CUT_FROM_CORNER;
    let offset = (width - rule::LICON) / 2;
    let cuts = |cell: &mut Cell, layer: Layer, size: i64, pitch: i64| -> Result<()> {
        let along_x = cut_array(inner.x0 + margin, inner.x1 - margin, size, pitch).ok_or_else(|| Error::Layout("the ring is too small for a contact".into()))?;
        let along_y = cut_array(inner.y0 + margin, inner.y1 - margin, size, pitch).ok_or_else(|| Error::Layout("the ring is too small for a contact".into()))?;
        let inset = offset + (rule::LICON - size) / 2;
        for x in &along_x {
            cell.add(layer, Rect::new(*x, inner.y0 - width + inset, x + size, inner.y0 - width + inset + size)?);
            cell.add(layer, Rect::new(*x, inner.y1 + width - inset - size, x + size, inner.y1 + width - inset)?);
        }
        for y in &along_y {
            cell.add(layer, Rect::new(inner.x0 - width + inset, *y, inner.x0 - width + inset + size, y + size)?);
            cell.add(layer, Rect::new(inner.x1 + width - inset - size, *y, inner.x1 + width - inset, y + size)?);
        }
        Ok(())
    };
    cuts(cell, tech::LICON, rule::LICON, rule::LICON_PITCH)?;
    cuts(cell, tech::MCON, rule::MCON, rule::MCON_PITCH)?;

    // Li1 and met1 bars
    let li_inner = inner.grow(offset);
    for rect in bars(&li_inner, rule::LI_MIN)? {
        cell.add(tech::LI, rect);
    }
    let met1 = bars(&inner, rule::RING_MET1_W)?;
    for rect in met1 {
        cell.add(tech::MET1, rect);
    }

    // N-well over all
    if kind == RingKind::N {
        cell.add(tech::NWELL, inner.grow(width + rule::NWELL_ENC));
    }

    Ok(Ring { inner, met1 })
}

/// Square reach, as Magic grows
pub fn farthest(cell: &Cell, ring: &Ring) -> i64 {
    let inner = ring.inner;
    let cut_inset = (rule::RING_TAP_W - rule::LICON) / 2;
    let reach = |low: i64, high: i64, edge_low: i64, edge_high: i64| {
        let middle = ((edge_low + edge_high) / 2).clamp(low, high);
        (middle - edge_low).min(edge_high - middle)
    };
    cell.shapes
        .iter()
        .filter(|shape| shape.layer == tech::DIFF && inner.contains(&shape.rect))
        .map(|shape| {
            let rect = shape.rect;
            reach(rect.x0, rect.x1, inner.x0, inner.x1).min(reach(rect.y0, rect.y1, inner.y0, inner.y1)) + cut_inset
        })
        .max()
        .unwrap_or(0)
}

/// Refuse reach past LU_TAP_REACH
pub fn within_reach(device: Device, kind: RingKind, w_nm: i64, farthest: i64, redraw: impl Fn(i64) -> Result<i64>) -> Result<()> {
    if farthest <= rule::LU_TAP_REACH {
        return Ok(());
    }
    let fits = |w_nm: i64| redraw(w_nm).map(|farthest| farthest <= rule::LU_TAP_REACH).unwrap_or(false);
    let most = crate::geom::largest(device.min_w_nm(), w_nm, fits);
    Err(reach_refusal(device, kind, w_nm, farthest, most))
}

fn reach_refusal(device: Device, kind: RingKind, w_nm: i64, farthest: i64, most: Option<i64>) -> Error {
    let um = crate::geom::um;
    let allowed = match most {
        Some(most) => format!("at most {} um with these fingers", um(most)),
        None => format!("no W from {} um is, so take fewer or shorter fingers", um(device.min_w_nm())),
    };
    crate::error::arg(
        "--w",
        format!(
            "W {} um puts {} diffusion {} um from the contacts of the {} ring, past the {} um drawn for {}; {}",
            um(w_nm),
            device.short(),
            um(farthest),
            kind.name(),
            um(rule::LU_TAP_REACH),
            device.latch_up_rule(),
            allowed
        ),
    )
}

pub fn wrap(cell: &mut Cell, kind: RingKind) -> Result<Ring> {
    // N ring, p-channel only
    if kind == RingKind::N {
        let n_diffusion = cell.shapes.iter().any(|shape| {
            shape.layer == tech::DIFF && cell.shapes.iter().any(|other| other.layer == tech::NSDM && other.rect.overlaps(&shape.rect))
        });
        if n_diffusion {
            return Err(Error::Value(format!("{}: an n ring puts all inside it in one n-well, so it can hold p-channel devices only", cell.name)));
        }
    }

    let inner = inner_edge(cell, kind)?;
    draw(cell, kind, inner)
}

