//! Matched placement patterns

use crate::error::{Error, Result};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Slot {
    A,
    B,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Pattern {
    /// Even-count device at both ends
    Row,
    Abab,
    Abba,
    /// Two rows, second half-turned
    Cc,
}

pub const PATTERNS: [Pattern; 4] = [Pattern::Row, Pattern::Abab, Pattern::Abba, Pattern::Cc];

pub const MAX_UNITS: u32 = 64;

impl Pattern {
    pub fn parse(text: &str) -> Option<Pattern> {
        PATTERNS.iter().copied().find(|pattern| pattern.name() == text)
    }

    pub fn name(&self) -> &'static str {
        match self {
            Pattern::Row => "row",
            Pattern::Abab => "abab",
            Pattern::Abba => "abba",
            Pattern::Cc => "cc",
        }
    }

    pub fn names() -> String {
        PATTERNS.iter().map(|pattern| pattern.name()).collect::<Vec<_>>().join(", ")
    }
}

/// Equal rows, row 0 lowest
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Placement {
    pub rows: Vec<Vec<Slot>>,
}

/// Smaller group at share centres
fn spread(first: Slot, second: Slot, first_count: u32, second_count: u32) -> Vec<Slot> {
    let total = (first_count + second_count) as u64;
    if first_count == second_count {
        return (0..total).map(|index| if index % 2 == 0 { first } else { second }).collect();
    }
    let (few, many, few_count) = if first_count < second_count { (first, second, first_count) } else { (second, first, second_count) };
    let mut slots = vec![many; total as usize];
    for index in 0..few_count as u64 {
        let position = ((2 * index + 1) * total) / (2 * few_count as u64);
        slots[position as usize] = few;
    }
    slots
}

fn repeat(slot: Slot, count: u32) -> Vec<Slot> {
    vec![slot; count as usize]
}

pub fn place(pattern: Pattern, a: u32, b: u32) -> Result<Placement> {
    if a == 0 || b == 0 || a > MAX_UNITS || b > MAX_UNITS {
        return Err(Error::Value(format!("{}:{}: each device from 1 to {} units", a, b, MAX_UNITS)));
    }
    let rows = match pattern {
        Pattern::Row => {
            let row = if b % 2 == 0 {
                [repeat(Slot::B, b / 2), repeat(Slot::A, a), repeat(Slot::B, b / 2)].concat()
            } else if a % 2 == 0 {
                [repeat(Slot::A, a / 2), repeat(Slot::B, b), repeat(Slot::A, a / 2)].concat()
            } else {
                [repeat(Slot::A, a), repeat(Slot::B, b)].concat()
            };
            vec![row]
        }
        Pattern::Abab => vec![spread(Slot::A, Slot::B, a, b)],
        Pattern::Abba => {
            let half = spread(Slot::A, Slot::B, a / 2, b / 2);
            let mut middle = Vec::new();
            if a % 2 == 1 {
                middle.push(Slot::A);
            }
            if b % 2 == 1 {
                middle.push(Slot::B);
            }
            let mut back = half.clone();
            back.reverse();
            vec![[half, middle, back].concat()]
        }
        Pattern::Cc => {
            if a % 2 == 1 || b % 2 == 1 {
                return Err(Error::Value(format!("{}:{}: cc fills two rows, so both counts must be even", a, b)));
            }
            let lower = spread(Slot::A, Slot::B, a / 2, b / 2);
            let mut upper = lower.clone();
            upper.reverse();
            vec![lower, upper]
        }
    };
    Ok(Placement { rows })
}

impl Placement {
    pub fn count(&self, slot: Slot) -> u32 {
        self.rows.iter().flatten().filter(|&&other| other == slot).count() as u32
    }

    fn sums(&self, slot: Slot) -> (u64, u64) {
        let mut sums = (0, 0);
        for (row, slots) in self.rows.iter().enumerate() {
            for (column, &other) in slots.iter().enumerate() {
                if other == slot {
                    sums.0 += column as u64;
                    sums.1 += row as u64;
                }
            }
        }
        sums
    }

    /// (column, row) in unit pitches
    pub fn centroid(&self, slot: Slot) -> (f64, f64) {
        let count = self.count(slot) as f64;
        let (x, y) = self.sums(slot);
        (x as f64 / count, y as f64 / count)
    }

    /// Exactly common centroid
    pub fn centred(&self) -> bool {
        let (a, b) = (self.count(Slot::A) as u64, self.count(Slot::B) as u64);
        let (sa, sb) = (self.sums(Slot::A), self.sums(Slot::B));
        sa.0 * b == sb.0 * a && sa.1 * b == sb.1 * a
    }

    /// B minus A, unit pitches
    pub fn offset(&self) -> (f64, f64) {
        let (a, b) = (self.centroid(Slot::A), self.centroid(Slot::B));
        (b.0 - a.0, b.1 - a.1)
    }

    pub fn text(&self) -> String {
        self.rows
            .iter()
            .rev()
            .map(|row| row.iter().map(|slot| if *slot == Slot::A { 'A' } else { 'B' }).collect::<String>())
            .collect::<Vec<_>>()
            .join("/")
    }
}

pub fn centring(a: u32, b: u32) -> Vec<Pattern> {
    PATTERNS.iter().copied().filter(|&pattern| place(pattern, a, b).map(|placement| placement.centred()).unwrap_or(false)).collect()
}

pub fn place_centred(pattern: Pattern, a: u32, b: u32) -> Result<Placement> {
    let placement = place(pattern, a, b);
    if let Ok(placement) = &placement {
        if placement.centred() {
            return Ok(placement.clone());
        }
    }

    // Counts out of range
    if let Err(Error::Value(message)) = &placement {
        if a == 0 || b == 0 || a > MAX_UNITS || b > MAX_UNITS {
            return Err(Error::Value(message.clone()));
        }
    }

    // Patterns that centre it
    let others: Vec<&str> = centring(a, b).iter().map(|pattern| pattern.name()).collect();
    let allowed = if others.is_empty() { "no pattern centres it; make one count even".to_string() } else { format!("patterns that centre it: {}", others.join(", ")) };
    Err(Error::Value(format!("{} does not centre {}:{}; {}", pattern.name(), a, b, allowed)))
}
