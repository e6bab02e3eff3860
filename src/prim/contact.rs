//! Contact and via arrays

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::{snap_down, snap_up, Rect};
use crate::tech::{self, rule};

pub fn cut_array(a: i64, b: i64, size: i64, pitch: i64) -> Option<Vec<i64>> {
    let room = b - a;
    if room < size {
        return None;
    }
    let count = (room - size) / pitch + 1;
    let span = size + (count - 1) * pitch;
    let start = a + snap_down((room - span) / 2);
    Some((0..count).map(|index| start + index * pitch).collect())
}

/// Lengthen in y: +1 up, -1 down, 0 both
pub fn met1_with_area(met1: Rect, outward: i64) -> Result<Rect> {
    let needed = snap_up((rule::MET1_MIN_AREA + met1.width() - 1) / met1.width());
    if met1.height() >= needed {
        return Ok(met1);
    }
    let extra = needed - met1.height();
    let (below, above) = match outward.signum() {
        0 => (extra - snap_up(extra / 2), snap_up(extra / 2)),
        1 => (0, extra),
        _ => (extra, 0),
    };
    Rect::new(met1.x0, met1.y0 - below, met1.x1, met1.y1 + above)
}

pub fn licon_column(cell: &mut Cell, x0: i64, ya: i64, yb: i64) -> Result<Rect> {
    let licons = cut_array(ya, yb, rule::LICON, rule::LICON_PITCH)
        .ok_or_else(|| Error::Layout(format!("no licon fits between y {} and {} nm", ya, yb)))?;
    for y in &licons {
        cell.add(tech::LICON, Rect::new(x0, *y, x0 + rule::LICON, y + rule::LICON)?);
    }
    let li = Rect::new(x0, licons[0] - rule::LI_ENC_LICON, x0 + rule::LICON, licons[licons.len() - 1] + rule::LICON + rule::LI_ENC_LICON)?;
    cell.add(tech::LI, li);
    Ok(li)
}

pub fn mcon_column(cell: &mut Cell, li: &Rect) -> Result<Vec<i64>> {
    let mcons = cut_array(li.y0 + rule::LI_ENC_MCON_END, li.y1 - rule::LI_ENC_MCON_END, rule::MCON, rule::MCON_PITCH)
        .ok_or_else(|| Error::Layout("no mcon fits on a contact column".into()))?;
    let mcon_x0 = li.x0 + (rule::LICON - rule::MCON) / 2;
    for y in &mcons {
        cell.add(tech::MCON, Rect::new(mcon_x0, *y, mcon_x0 + rule::MCON, y + rule::MCON)?);
    }
    Ok(mcons)
}

pub fn contact_column(cell: &mut Cell, x0: i64, ya: i64, yb: i64) -> Result<(Rect, Rect)> {
    let li = licon_column(cell, x0, ya, yb)?;
    let mcons = mcon_column(cell, &li)?;
    let mcon_x0 = x0 + (rule::LICON - rule::MCON) / 2;
    let met1 = Rect::new(
        mcon_x0 - rule::MET1_ENC_MCON,
        mcons[0] - rule::MET1_ENC_MCON_END,
        mcon_x0 + rule::MCON + rule::MET1_ENC_MCON,
        mcons[mcons.len() - 1] + rule::MCON + rule::MET1_ENC_MCON_END,
    )?;
    let met1 = met1_with_area(met1, 0)?;
    cell.add(tech::MET1, met1);
    Ok((li, met1))
}

/// Licon span, li and met1
pub fn contact_row(cell: &mut Cell, xa: i64, xb: i64, y0: i64, outward: i64) -> Result<(Rect, Rect, Rect)> {
    // Licons and li
    let licons = cut_array(xa, xb, rule::LICON, rule::LICON_PITCH)
        .ok_or_else(|| Error::Layout(format!("no licon fits on a gate pad {} nm long", xb - xa)))?;
    for x in &licons {
        cell.add(tech::LICON, Rect::new(*x, y0, x + rule::LICON, y0 + rule::LICON)?);
    }
    let span = Rect::new(licons[0], y0, licons[licons.len() - 1] + rule::LICON, y0 + rule::LICON)?;
    let li = span.grow_xy(rule::LI_ENC_LICON, 0);
    cell.add(tech::LI, li);

    // Mcons and met1
    let mcons = cut_array(li.x0 + rule::LI_ENC_MCON_END, li.x1 - rule::LI_ENC_MCON_END, rule::MCON, rule::MCON_PITCH)
        .ok_or_else(|| Error::Layout("no mcon fits on a gate pad".into()))?;
    for x in &mcons {
        cell.add(tech::MCON, Rect::new(*x, y0, x + rule::MCON, y0 + rule::MCON)?);
    }
    let met1 = Rect::new(
        mcons[0] - rule::MET1_ENC_MCON_END,
        y0 - rule::MET1_ENC_MCON,
        mcons[mcons.len() - 1] + rule::MCON + rule::MET1_ENC_MCON_END,
        y0 + rule::MCON + rule::MET1_ENC_MCON,
    )?;
    let met1 = met1_with_area(met1, outward)?;
    cell.add(tech::MET1, met1);
    Ok((span, li, met1))
}

/// Via centred on (x, y)
pub fn via1(cell: &mut Cell, x: i64, y: i64) -> Result<Rect> {
    let half = rule::VIA1 / 2;
    let via = Rect::new(x - half, y - half, x + half, y + half)?;
    cell.add(tech::VIA1, via);
    Ok(via)
}

/// Via2 centred on (x, y)
pub fn via2(cell: &mut Cell, x: i64, y: i64) -> Result<Rect> {
    let half = rule::VIA2 / 2;
    let via = Rect::new(x - half, y - half, x + half, y + half)?;
    cell.add(tech::VIA2, via);
    Ok(via)
}

/// Cut span, not `area`
pub fn cut_grid(cell: &mut Cell, layer: tech::Layer, area: &Rect, size: i64, pitch: i64) -> Result<Rect> {
    let room = || Error::Layout(format!("no {} fits in {:?}", layer.name, area));
    let xs = cut_array(area.x0, area.x1, size, pitch).ok_or_else(room)?;
    let ys = cut_array(area.y0, area.y1, size, pitch).ok_or_else(room)?;
    for x in &xs {
        for y in &ys {
            cell.add(layer, Rect::new(*x, *y, x + size, y + size)?);
        }
    }
    Rect::new(xs[0], ys[0], xs[xs.len() - 1] + size, ys[ys.len() - 1] + size)
}

pub fn via1_over(cell: &mut Cell, rect: &Rect, margin: i64) -> Result<()> {
    cut_grid(cell, tech::VIA1, &rect.grow(-margin), rule::VIA1, rule::VIA1 + rule::VIA1_SPACE)?;
    Ok(())
}
