//! txdac8 switch interface

/// What drives a switch pair
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Source {
    /// Binary bit `d[bit]`
    Bit(u8),
    /// High when d[7:4] >= k
    Thermometer(u8),
}

/// sw`index` steering `weight` units
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Segment {
    pub index: usize,
    pub source: Source,
    /// Unit currents of the segment
    pub weight: u32,
}

/// Switch pairs, binary bits first
pub const SEGMENTS: usize = 19;

/// Core unit switch, nfet_01v8
pub const UNIT_SWITCH_W_NM: i64 = 1000;
pub const UNIT_SWITCH_L_NM: i64 = 150;

/// Index-to-weight table
pub fn segment(index: usize) -> Segment {
    assert!(index < SEGMENTS, "sw{} is beyond sw{}", index, SEGMENTS - 1);
    if index < 4 {
        Segment { index, source: Source::Bit(index as u8), weight: 1 << index }
    } else {
        Segment { index, source: Source::Thermometer((index - 3) as u8), weight: 16 }
    }
}

pub fn segments() -> Vec<Segment> {
    (0..SEGMENTS).map(segment).collect()
}

/// t_k of nibble `msb`
pub fn thermometer(msb: u8, k: u8) -> bool {
    msb >= k
}

/// sw levels, swb their complement
pub fn switch_pattern(code: u8) -> [bool; SEGMENTS] {
    let mut levels = [false; SEGMENTS];
    for (index, level) in levels.iter_mut().enumerate() {
        *level = match segment(index).source {
            Source::Bit(bit) => code >> bit & 1 == 1,
            Source::Thermometer(k) => thermometer(code >> 4, k),
        };
    }
    levels
}

/// Unit currents on outp
pub fn units_on_outp(code: u8) -> u32 {
    switch_pattern(code).iter().zip(segments()).filter(|(on, _)| **on).map(|(_, segment)| segment.weight).sum()
}

/// Bench dig codes; 0x41 makes the unary outputs fall as sw0 rises
pub const DIG_CODES: [u8; 18] = [0x0F, 0x10, 0x2F, 0x30, 0x4F, 0x50, 0x6F, 0x70, 0x8F, 0x90, 0xAF, 0xB0, 0xCF, 0xD0, 0xEF, 0xFE, 0x41, 0x00];
