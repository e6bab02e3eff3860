//! Geometry on the 5 nm grid

use crate::error::{Error, Result};

/// Grid of KLayout's offgrid checks
pub const GRID_NM: i64 = 5;

pub fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

pub fn um(nm: i64) -> f64 {
    nm as f64 / 1000.0
}

pub fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID_NM) * GRID_NM
}

/// Bisect on the grid; `fits` must not get easier as the value grows
pub fn largest(least: i64, asked: i64, mut fits: impl FnMut(i64) -> bool) -> Option<i64> {
    if !fits(least) {
        return None;
    }
    let (mut low, mut high) = (least, asked);
    while high - low > GRID_NM {
        let middle = snap_down((low + high) / 2);
        if fits(middle) {
            low = middle;
        } else {
            high = middle;
        }
    }
    Some(low)
}

pub fn snap_up(value: i64) -> i64 {
    -snap_down(-value)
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

/// Corners ordered, never empty
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// Corners in any order
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Result<Rect> {
        let rect = Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) };
        if rect.x0 == rect.x1 || rect.y0 == rect.y1 {
            return Err(Error::Layout(format!("empty rectangle {:?}", rect)));
        }
        for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
            if value.rem_euclid(GRID_NM) != 0 {
                return Err(Error::Layout(format!("rectangle {:?} is off the {} nm grid", rect, GRID_NM)));
            }
        }
        Ok(rect)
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

    /// Centre snapped down to grid
    pub fn label_point(&self) -> Point {
        let center = self.center();
        Point::new(snap_down(center.x), snap_down(center.y))
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect { x0: self.x0.min(other.x0), y0: self.y0.min(other.y0), x1: self.x1.max(other.x1), y1: self.y1.max(other.y1) }
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect { x0: self.x0 - by, y0: self.y0 - by, x1: self.x1 + by, y1: self.y1 + by }
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 - dx, y0: self.y0 - dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    /// Edges may touch
    pub fn contains(&self, other: &Rect) -> bool {
        other.x0 >= self.x0 && other.x1 <= self.x1 && other.y0 >= self.y0 && other.y1 <= self.y1
    }

    /// Touching edges do not count
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// Squared distance, 0 when touching
    pub fn distance_squared(&self, other: &Rect) -> i128 {
        let dx = (self.x0 - other.x1).max(other.x0 - self.x1).max(0) as i128;
        let dy = (self.y0 - other.y1).max(other.y0 - self.y1).max(0) as i128;
        dx * dx + dy * dy
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    /// Counter-clockwise from lower left
    pub fn corners(&self) -> [Point; 4] {
        [
            Point::new(self.x0, self.y0),
            Point::new(self.x1, self.y0),
            Point::new(self.x1, self.y1),
            Point::new(self.x0, self.y1),
        ]
    }
}

/// Mirror, rotate, offset, as STRANS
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

    pub fn apply(&self, point: Point) -> Point {
        let (mut x, mut y) = (point.x, point.y);
        if self.mirror_x {
            y = -y;
        }
        for _ in 0..(self.rot90 % 4) {
            let previous_x = x;
            x = -y;
            y = previous_x;
        }
        Point::new(x + self.offset.x, y + self.offset.y)
    }

    pub fn apply_rect(&self, rect: &Rect) -> Rect {
        let a = self.apply(Point::new(rect.x0, rect.y0));
        let b = self.apply(Point::new(rect.x1, rect.y1));
        Rect { x0: a.x.min(b.x), y0: a.y.min(b.y), x1: a.x.max(b.x), y1: a.y.max(b.y) }
    }

    /// First `other`, then `self`
    pub fn compose(&self, other: &Transform) -> Transform {
        // Orientation from unit vectors
        let origin = self.apply(other.apply(Point::new(0, 0)));
        let ex = self.apply(other.apply(Point::new(1, 0)));
        let ey = self.apply(other.apply(Point::new(0, 1)));
        let (ex, ey) = (Point::new(ex.x - origin.x, ex.y - origin.y), Point::new(ey.x - origin.x, ey.y - origin.y));
        for mirror_x in [false, true] {
            for rot90 in 0..4u8 {
                let candidate = Transform { mirror_x, rot90, offset: Point::new(0, 0) };
                if candidate.apply(Point::new(1, 0)) == ex && candidate.apply(Point::new(0, 1)) == ey {
                    return Transform { mirror_x, rot90, offset: origin };
                }
            }
        }
        unreachable!("a product of Manhattan orientations is a Manhattan orientation")
    }
}

pub fn bbox<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |bound: Option<Rect>, rect| Some(match bound {
        None => *rect,
        Some(bound) => bound.union(rect),
    }))
}
