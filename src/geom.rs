//! Integer geometry in nanometres on the kit's 5 nm manufacturing grid.
//!
//! Coordinates are i64 nanometres. Every shape a writer emits must lie on the grid
//! ([`GRID_NM`]); [`Rect::new`] refuses one that does not.

use crate::error::{Error, Result};

/// The manufacturing grid of sky130 (KLayout deck sky130A_mr.drc, `offgrid` checks at 0.005 um).
pub const GRID_NM: i64 = 5;

/// Microns to nanometres, rounded to the nearest nanometre.
pub fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

/// Nanometres to microns.
pub fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

/// Round down to the grid.
pub fn snap_down(v: i64) -> i64 {
    v.div_euclid(GRID_NM) * GRID_NM
}

/// Round up to the grid.
pub fn snap_up(v: i64) -> i64 {
    -snap_down(-v)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

impl Point {
    pub fn new(x: i64, y: i64) -> Self {
        Point { x, y }
    }
}

/// An axis-aligned rectangle, x0 < x1 and y0 < y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// A rectangle from two corners in any order; fails if it is empty or off the grid.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Result<Rect> {
        let r = Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) };
        if r.x0 == r.x1 || r.y0 == r.y1 {
            return Err(Error::Layout(format!("empty rectangle {:?}", r)));
        }
        for v in [r.x0, r.y0, r.x1, r.y1] {
            if v.rem_euclid(GRID_NM) != 0 {
                return Err(Error::Layout(format!("rectangle {:?} is off the {} nm grid", r, GRID_NM)));
            }
        }
        Ok(r)
    }
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }
    pub fn center(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }
    /// The smallest rectangle holding both.
    pub fn union(&self, o: &Rect) -> Rect {
        Rect { x0: self.x0.min(o.x0), y0: self.y0.min(o.y0), x1: self.x1.max(o.x1), y1: self.y1.max(o.y1) }
    }
    /// Grown by d on every side (d may be negative).
    pub fn grow(&self, d: i64) -> Rect {
        Rect { x0: self.x0 - d, y0: self.y0 - d, x1: self.x1 + d, y1: self.y1 + d }
    }
    /// Grown by dx left and right, dy below and above.
    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 - dx, y0: self.y0 - dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
    /// True if `o` lies wholly inside (edges may touch).
    pub fn contains(&self, o: &Rect) -> bool {
        o.x0 >= self.x0 && o.x1 <= self.x1 && o.y0 >= self.y0 && o.y1 <= self.y1
    }
    /// True if the two share area (touching edges do not count).
    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }
    /// Moved by (dx, dy).
    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }
    /// Corners counter-clockwise from lower left.
    pub fn corners(&self) -> [Point; 4] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }
}

/// One of the eight Manhattan orientations followed by a translation:
/// p' = R(p) + offset, where R mirrors about the x axis first (if `mirror_x`) and then rotates
/// counter-clockwise by `rot90` quarter turns. This is the order GDS applies a reference's
/// STRANS (reflection, then rotation, then the reference point).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Transform {
    pub mirror_x: bool,
    pub rot90: u8,
    pub offset: Point,
}

impl Transform {
    pub fn identity() -> Self {
        Transform { mirror_x: false, rot90: 0, offset: Point::new(0, 0) }
    }
    pub fn translate(dx: i64, dy: i64) -> Self {
        Transform { mirror_x: false, rot90: 0, offset: Point::new(dx, dy) }
    }
    pub fn apply(&self, p: Point) -> Point {
        let (mut x, mut y) = (p.x, p.y);
        if self.mirror_x {
            y = -y;
        }
        for _ in 0..(self.rot90 % 4) {
            let t = x;
            x = -y;
            y = t;
        }
        Point::new(x + self.offset.x, y + self.offset.y)
    }
    pub fn apply_rect(&self, r: &Rect) -> Rect {
        let a = self.apply(Point::new(r.x0, r.y0));
        let b = self.apply(Point::new(r.x1, r.y1));
        Rect { x0: a.x.min(b.x), y0: a.y.min(b.y), x1: a.x.max(b.x), y1: a.y.max(b.y) }
    }
    /// self after other: first `other`, then `self`.
    pub fn compose(&self, other: &Transform) -> Transform {
        // Work out the orientation by its effect on the unit vectors, the offset by the origin.
        let o = self.apply(other.apply(Point::new(0, 0)));
        let ex = self.apply(other.apply(Point::new(1, 0)));
        let ey = self.apply(other.apply(Point::new(0, 1)));
        let (ex, ey) = (Point::new(ex.x - o.x, ex.y - o.y), Point::new(ey.x - o.x, ey.y - o.y));
        for m in [false, true] {
            for r in 0..4u8 {
                let t = Transform { mirror_x: m, rot90: r, offset: Point::new(0, 0) };
                if t.apply(Point::new(1, 0)) == ex && t.apply(Point::new(0, 1)) == ey {
                    return Transform { mirror_x: m, rot90: r, offset: o };
                }
            }
        }
        unreachable!("a product of Manhattan orientations is a Manhattan orientation")
    }
}

/// The bounding box of a set of rectangles, or None if there are none.
pub fn bbox<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc: Option<Rect>, r| Some(match acc {
        None => *r,
        Some(a) => a.union(r),
    }))
}
