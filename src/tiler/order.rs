//! Placement orders

use std::collections::BTreeSet;

use crate::error::{Error, Result};
use crate::lin::{Segmented, UNARY_SEGMENTS};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Order {
    /// Rows, segment after segment
    Row,
    /// Rows, segments taking turns
    Abab,
    /// Abab, reversed every pass
    Abba,
    /// Each place, then its mirror
    Cc,
    /// Quadrant groups of four, ordered to cancel the bowl
    Q2Walk,
    /// Binary weights on quadrant groups
    Centroid,
}

pub const ORDERS: [Order; 5] = [Order::Row, Order::Abab, Order::Abba, Order::Cc, Order::Q2Walk];

/// Active rows or columns
pub const SIZES: [u32; 4] = [2, 4, 8, 16];

impl Order {
    pub fn parse(text: &str) -> Option<Order> {
        ORDERS.iter().copied().find(|order| order.name() == text)
    }

    pub fn name(&self) -> &'static str {
        match self {
            Order::Row => "row",
            Order::Abab => "abab",
            Order::Abba => "abba",
            Order::Cc => "cc",
            Order::Q2Walk => "q2-walk",
            Order::Centroid => "centroid",
        }
    }

    pub fn names() -> String {
        ORDERS.iter().map(|order| order.name()).collect::<Vec<_>>().join(", ")
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Segment {
    /// u1 to u15, on from code k << binary bits
    Unary(u32),
    /// Binary bit i
    Binary(u32),
    /// Leftover place, a dummy
    Spare,
}

impl Segment {
    pub fn name(&self) -> String {
        match self {
            Segment::Unary(k) => format!("u{}", k),
            Segment::Binary(bit) => format!("b{}", bit),
            Segment::Spare => "spare".into(),
        }
    }
}

/// Segment units in switching order
pub fn segments(dac: &Segmented) -> Vec<(Segment, u32)> {
    let mut list: Vec<(Segment, u32)> = (1..=UNARY_SEGMENTS as u32).map(|k| (Segment::Unary(k), dac.unary_units())).collect();
    for bit in (0..dac.binary_bits()).rev() {
        list.push((Segment::Binary(bit), 1 << bit));
    }
    list.push((Segment::Spare, 1));
    list
}

/// Outputs in port order
pub fn outputs(dac: &Segmented) -> Vec<Segment> {
    let mut list: Vec<Segment> = (1..=UNARY_SEGMENTS as u32).rev().map(Segment::Unary).collect();
    list.extend((0..dac.binary_bits()).rev().map(Segment::Binary));
    list
}

/// Segment grid, row 0 lowest
#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub order: Order,
    pub rows: u32,
    pub cols: u32,
    /// Place pitch, nm
    pub pitch: (i64, i64),
    /// Segmented DAC, None if binary
    pub dac: Option<Segmented>,
    /// Outputs in port order
    pub outs: Vec<Segment>,
    pub grid: Vec<Vec<Segment>>,
}

type Place = (u32, u32);

impl Placement {
    pub fn at(&self, row: u32, col: u32) -> Segment {
        self.grid[row as usize][col as usize]
    }

    pub fn places(&self, segment: Segment) -> Vec<Place> {
        let mut found = Vec::new();
        for row in 0..self.rows {
            for col in 0..self.cols {
                if self.at(row, col) == segment {
                    found.push((row, col));
                }
            }
        }
        found
    }

    /// Centred place position, um
    pub fn centre(&self, row: u32, col: u32) -> (f64, f64) {
        let x = (col as f64 + 0.5 - self.cols as f64 / 2.0) * self.pitch.0 as f64 / 1000.0;
        let y = (row as f64 + 0.5 - self.rows as f64 / 2.0) * self.pitch.1 as f64 / 1000.0;
        (x, y)
    }

    /// Column segments in port order
    pub fn column_segments(&self, col: u32) -> Vec<Segment> {
        let present: BTreeSet<Segment> = (0..self.rows).map(|row| self.at(row, col)).filter(|segment| *segment != Segment::Spare).collect();
        self.outs.iter().copied().filter(|segment| present.contains(segment)).collect()
    }

    /// Grid text, upper row first
    pub fn text(&self) -> String {
        let mut lines = Vec::new();
        for row in (0..self.rows).rev() {
            let names: Vec<String> = (0..self.cols).map(|col| format!("{:>5}", self.at(row, col).name())).collect();
            lines.push(names.join(" "));
        }
        lines.join("\n")
    }
}

/// Row-by-row places
fn raster(rows: u32, cols: u32) -> Vec<Place> {
    (0..rows).flat_map(|row| (0..cols).map(move |col| (row, col))).collect()
}

fn mirror(rows: u32, cols: u32, place: Place) -> Place {
    (rows - 1 - place.0, cols - 1 - place.1)
}

/// Quadrant group (i, j)
fn group(rows: u32, cols: u32, i: u32, j: u32) -> [Place; 4] {
    let (r, c) = (rows / 2, cols / 2);
    [(r + i, c + j), (r - 1 - i, c - 1 - j), (r + i, c - 1 - j), (r - 1 - i, c + j)]
}

/// Labels in runs
fn blocked(list: &[(Segment, u32)]) -> Vec<Segment> {
    list.iter().flat_map(|(segment, units)| std::iter::repeat(*segment).take(*units as usize)).collect()
}

/// Labels in turns
fn turns(list: &[(Segment, u32)], reverse: bool) -> Vec<Segment> {
    let mut left: Vec<u32> = list.iter().map(|(_, units)| *units).collect();
    let mut labels = Vec::new();
    let mut pass = 0;
    while left.iter().any(|units| *units > 0) {
        let mut indices: Vec<usize> = (0..list.len()).collect();
        if reverse && pass % 2 == 1 {
            indices.reverse();
        }
        for index in indices {
            if left[index] > 0 {
                left[index] -= 1;
                labels.push(list[index].0);
            }
        }
        pass += 1;
    }
    labels
}

/// Order keeping the running deviation near zero
fn balanced_sequence(values: &[f64]) -> Vec<usize> {
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    let mut left: Vec<usize> = (0..values.len()).collect();
    let mut running = 0.0;
    let mut sequence = Vec::new();
    while !left.is_empty() {
        let mut best = 0;
        for (position, index) in left.iter().enumerate() {
            if (running + values[*index] - mean).abs() < (running + values[left[best]] - mean).abs() - 1e-12 {
                best = position;
            }
        }
        let index = left.remove(best);
        running += values[index] - mean;
        sequence.push(index);
    }
    sequence
}

/// Quadrant groups and bowl
fn quadrant_groups(rows: u32, cols: u32, pitch: (i64, i64)) -> (Vec<(u32, u32)>, Vec<f64>) {
    let groups: Vec<(u32, u32)> = (0..rows / 2).flat_map(|i| (0..cols / 2).map(move |j| (i, j))).collect();
    let bowl = groups
        .iter()
        .map(|(i, j)| {
            let dx = (*j as f64 + 0.5) * pitch.0 as f64;
            let dy = (*i as f64 + 0.5) * pitch.1 as f64;
            dx * dx + dy * dy
        })
        .collect();
    (groups, bowl)
}

/// Q2-walk group sequence
fn q2_walk(dac: &Segmented, rows: u32, cols: u32, pitch: (i64, i64)) -> Vec<Place> {
    let (groups, bowl) = quadrant_groups(rows, cols, pitch);
    let units = dac.unary_units() as usize;
    let order: Vec<usize> = if units < 4 {
        balanced_sequence(&bowl)
    } else {
        // Binary bits on mid-bowl groups
        let mean = bowl.iter().sum::<f64>() / bowl.len() as f64;
        let per_segment = units / 4;
        let unary_groups = UNARY_SEGMENTS * per_segment;
        let mut by_distance: Vec<usize> = (0..groups.len()).collect();
        by_distance.sort_by(|a, b| (bowl[*a] - mean).abs().total_cmp(&(bowl[*b] - mean).abs()).then(a.cmp(b)));
        let binary: Vec<usize> = by_distance[..groups.len() - unary_groups].to_vec();
        let mut unary: Vec<usize> = by_distance[groups.len() - unary_groups..].to_vec();
        unary.sort_by(|a, b| bowl[*a].total_cmp(&bowl[*b]).then(a.cmp(b)));

        // Deal groups back and forth
        let mut buckets: Vec<Vec<usize>> = vec![Vec::new(); UNARY_SEGMENTS];
        for (rank, group) in unary.iter().enumerate() {
            let (pass, seat) = (rank / UNARY_SEGMENTS, rank % UNARY_SEGMENTS);
            let bucket = if pass % 2 == 0 { seat } else { UNARY_SEGMENTS - 1 - seat };
            buckets[bucket].push(*group);
        }
        let sums: Vec<f64> = buckets.iter().map(|bucket| bucket.iter().map(|group| bowl[*group]).sum()).collect();
        let mut order: Vec<usize> = balanced_sequence(&sums).into_iter().flat_map(|bucket| buckets[bucket].clone()).collect();
        order.extend(binary);
        order
    };
    order.into_iter().flat_map(|index| group(rows, cols, groups[index].0, groups[index].1)).collect()
}

/// Active row or column count
pub fn check_count(count: u32) -> Result<()> {
    if !SIZES.contains(&count) {
        return Err(Error::Value(format!("{} is not one of {}", count, size_names())));
    }
    Ok(())
}

pub fn size_names() -> String {
    let names: Vec<String> = SIZES.iter().map(|size| size.to_string()).collect();
    format!("{} or {}", names[..names.len() - 1].join(", "), names[names.len() - 1])
}

/// 15 unary segments plus spare
pub fn check_places(rows: u32, cols: u32) -> Result<()> {
    if rows * cols < 16 {
        return Err(Error::Value(format!("{} x {}: at least 16 places, for the 15 unary segments and the spare", rows, cols)));
    }
    Ok(())
}

/// DAC placement, spare included
pub fn place(order: Order, rows: u32, cols: u32, pitch: (i64, i64)) -> Result<Placement> {
    check_count(rows)?;
    check_count(cols)?;
    check_places(rows, cols)?;
    let places = rows * cols;
    if pitch.0 <= 0 || pitch.1 <= 0 {
        return Err(Error::Value(format!("pitch {} x {} nm: both above zero", pitch.0, pitch.1)));
    }

    // Walk and labels
    let dac = Segmented::new(places.trailing_zeros())?;
    let list = segments(&dac);
    let (walk, labels) = match order {
        Order::Row => (raster(rows, cols), blocked(&list)),
        Order::Abab => (raster(rows, cols), turns(&list, false)),
        Order::Abba => (raster(rows, cols), turns(&list, true)),
        Order::Cc => {
            let half = &raster(rows, cols)[..(places / 2) as usize];
            (half.iter().flat_map(|place| [*place, mirror(rows, cols, *place)]).collect(), blocked(&list))
        }
        Order::Q2Walk => (q2_walk(&dac, rows, cols, pitch), blocked(&list)),
        Order::Centroid => return Err(Error::Value("centroid places binary-weighted DACs only".into())),
    };
    debug_assert_eq!(walk.len(), labels.len());

    // Grid, each place once
    let mut grid = vec![vec![Segment::Spare; cols as usize]; rows as usize];
    let mut seen = BTreeSet::new();
    for (place, label) in walk.iter().zip(labels) {
        if !seen.insert(*place) {
            return Err(Error::Layout(format!("{} visits place {:?} twice", order.name(), place)));
        }
        grid[place.0 as usize][place.1 as usize] = label;
    }
    if seen.len() != places as usize {
        return Err(Error::Layout(format!("{} leaves {} places out", order.name(), places as usize - seen.len())));
    }
    let outs = outputs(&dac);
    Ok(Placement { order, rows, cols, pitch, dac: Some(dac), outs, grid })
}

/// Greatest binary-weighted DAC
pub const MAX_BINARY_BITS: u32 = 6;

/// Binary-weighted placement, centre group split
pub fn place_binary(bits: u32, rows: u32, cols: u32, pitch: (i64, i64)) -> Result<Placement> {
    if !(2..=MAX_BINARY_BITS).contains(&bits) {
        return Err(Error::Value(format!("{} bits: from 2 to {}", bits, MAX_BINARY_BITS)));
    }
    if rows % 2 != 0 || cols % 2 != 0 || rows * cols != 1 << bits {
        return Err(Error::Value(format!("{} x {}: even rows and columns, {} places in all", rows, cols, 1u32 << bits)));
    }
    if pitch.0 <= 0 || pitch.1 <= 0 {
        return Err(Error::Value(format!("pitch {} x {} nm: both above zero", pitch.0, pitch.1)));
    }

    // Groups by bowl
    let (groups, bowl) = quadrant_groups(rows, cols, pitch);
    let centre = (0..groups.len()).min_by(|a, b| bowl[*a].total_cmp(&bowl[*b]).then(a.cmp(b))).expect("one group");
    let mean = bowl.iter().sum::<f64>() / bowl.len() as f64;

    // Whole groups, smallest bit first
    let mut left: Vec<usize> = (0..groups.len()).filter(|index| *index != centre).collect();
    let mut grid = vec![vec![Segment::Spare; cols as usize]; rows as usize];
    for bit in 2..bits {
        let count = 1usize << (bit - 2);
        let chosen = if bit == bits - 1 { left.clone() } else { nearest_subset(&left, count, &bowl, mean * count as f64) };
        for index in &chosen {
            for place in group(rows, cols, groups[*index].0, groups[*index].1) {
                grid[place.0 as usize][place.1 as usize] = Segment::Binary(bit);
            }
        }
        left.retain(|index| !chosen.contains(index));
    }

    // Centre group split
    let [upper_right, lower_left, upper_left, _lower_right] = group(rows, cols, groups[centre].0, groups[centre].1);
    for place in [upper_right, lower_left] {
        grid[place.0 as usize][place.1 as usize] = Segment::Binary(1);
    }
    grid[upper_left.0 as usize][upper_left.1 as usize] = Segment::Binary(0);
    let outs = (0..bits).rev().map(Segment::Binary).collect();
    Ok(Placement { order: Order::Centroid, rows, cols, pitch, dac: None, outs, grid })
}

/// Subset of `count` whose sum is nearest `target`, first in order on ties
fn nearest_subset(from: &[usize], count: usize, values: &[f64], target: f64) -> Vec<usize> {
    let mut best: Option<(f64, Vec<usize>)> = None;
    let mut chosen: Vec<usize> = Vec::new();
    fn walk(from: &[usize], start: usize, count: usize, values: &[f64], target: f64, chosen: &mut Vec<usize>, best: &mut Option<(f64, Vec<usize>)>) {
        if chosen.len() == count {
            let miss = (chosen.iter().map(|index| values[*index]).sum::<f64>() - target).abs();
            if best.as_ref().map_or(true, |(least, _)| miss < least - 1e-9 * target.abs().max(1.0)) {
                *best = Some((miss, chosen.clone()));
            }
            return;
        }
        for position in start..from.len() {
            chosen.push(from[position]);
            walk(from, position + 1, count, values, target, chosen, best);
            chosen.pop();
        }
    }
    walk(from, 0, count, values, target, &mut chosen, &mut best);
    best.map(|(_, subset)| subset).unwrap_or_default()
}

#[cfg(test)]
mod tests {
    use super::nearest_subset;

    #[test]
    fn nearest_subset_in_both_orders() {
        let values = [1.0, 5.0, 3.0, 7.0, 2.0];
        assert_eq!(nearest_subset(&[0, 1, 2, 3, 4], 2, &values, 10.0), vec![2, 3]);
        assert_eq!(nearest_subset(&[4, 3, 2, 1, 0], 2, &values, 10.0), vec![3, 2]);
        assert_eq!(nearest_subset(&[0, 1, 2, 3, 4], 2, &values, 6.1), vec![0, 1]);
        assert_eq!(nearest_subset(&[4, 3, 2, 1, 0], 2, &values, 6.1), vec![1, 0]);
        assert_eq!(nearest_subset(&[0, 1], 3, &values, 6.0), Vec::<usize>::new());
    }
}
