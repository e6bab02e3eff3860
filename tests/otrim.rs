//! Offset-trim DAC

use std::collections::BTreeMap;

use eisen_loom::dac::otrim::{ports, switch_stack, txdac8_otrim, ARRAY_NAME, BITS, SWITCH_L_NM, SWITCH_W_NM, UNIT_NAME};
use eisen_loom::netlist::Device;
use eisen_loom::prim::mos::{Column, Side};
use eisen_loom::tiler::order::{place_binary, Placement, Segment};

const PITCH: (i64, i64) = (11_000, 2_400);

fn counts(placement: &Placement) -> BTreeMap<Segment, u32> {
    let mut found = BTreeMap::new();
    for row in &placement.grid {
        for segment in row {
            *found.entry(*segment).or_insert(0) += 1;
        }
    }
    found
}

/// Sum of place offsets from the centre, in places
fn moment(placement: &Placement, segment: Segment) -> (f64, f64) {
    placement.places(segment).iter().fold((0.0, 0.0), |sum, (row, col)| {
        (sum.0 + *col as f64 + 0.5 - placement.cols as f64 / 2.0, sum.1 + *row as f64 + 0.5 - placement.rows as f64 / 2.0)
    })
}

#[test]
fn binary_placement_gives_each_bit_its_weight() {
    for (bits, rows, cols) in [(6, 16, 4), (6, 8, 8), (6, 4, 16), (4, 4, 4), (2, 2, 2), (3, 2, 4)] {
        println!("binary placement: {} bits on {} x {}", bits, rows, cols);
        let placement = place_binary(bits, rows, cols, PITCH).unwrap();
        let found = counts(&placement);
        for bit in 0..bits {
            assert_eq!(found.get(&Segment::Binary(bit)), Some(&(1 << bit)), "bit {}", bit);
        }
        assert_eq!(found.get(&Segment::Spare), Some(&1));
        assert_eq!(found.len() as u32, bits + 1);
        let outs: Vec<String> = placement.outs.iter().map(|segment| segment.name()).collect();
        let wanted: Vec<String> = (0..bits).rev().map(|bit| format!("b{}", bit)).collect();
        assert_eq!(outs, wanted);
    }
}

#[test]
fn binary_placement_centres_every_bit_above_bit_0() {
    for (rows, cols) in [(16, 4), (8, 8)] {
        let placement = place_binary(6, rows, cols, PITCH).unwrap();
        println!("binary placement on {} x {}:\n{}", rows, cols, placement.text());
        for bit in 1..6 {
            let (x, y) = moment(&placement, Segment::Binary(bit));
            assert!(x.abs() < 1e-9 && y.abs() < 1e-9, "bit {} off centre by {} x {} places", bit, x, y);
        }
        let (x, y) = moment(&placement, Segment::Binary(0));
        assert_eq!((x.abs(), y.abs()), (0.5, 0.5));
    }
}

/// Mean squared distance from the centre, um2
fn bowl(placement: &Placement, segment: Segment) -> f64 {
    let places = placement.places(segment);
    places.iter().map(|(row, col)| {
        let (x, y) = placement.centre(*row, *col);
        x * x + y * y
    }).sum::<f64>() / places.len() as f64
}

#[test]
fn binary_placement_spreads_the_bowl_evenly() {
    let placement = place_binary(6, 16, 4, PITCH).unwrap();
    let all: f64 = (0..16).flat_map(|row| (0..4).map(move |col| (row, col))).map(|(row, col)| {
        let (x, y) = placement.centre(row, col);
        x * x + y * y
    }).sum::<f64>() / 64.0;
    for bit in 2..6 {
        let mean = bowl(&placement, Segment::Binary(bit));
        println!("bit {}: bowl {:.2} um2 against {:.2} over the array", bit, mean, all);
        assert!((mean - all).abs() < 0.15 * all, "bit {} bowl {:.2} against {:.2}", bit, mean, all);
    }
}

#[test]
fn binary_placement_refuses_bad_sizes() {
    for (bits, rows, cols, pitch) in [(7, 16, 8, PITCH), (1, 1, 2, PITCH), (6, 8, 4, PITCH), (6, 1, 64, PITCH), (6, 16, 4, (0, 2400)), (6, 16, 4, (11_000, -5))] {
        println!("refused: {} bits on {} x {}, pitch {:?}", bits, rows, cols, pitch);
        assert!(place_binary(bits, rows, cols, pitch).is_err());
    }
}

#[test]
fn switch_strip_puts_each_bit_between_out_and_its_source() {
    let stack = switch_stack();
    assert_eq!(stack.gates.len(), 63);
    assert_eq!(stack.columns.len(), 64);
    assert_eq!((stack.w_nm, stack.tap), (SWITCH_W_NM, None));
    let net = |column: &Column| match column {
        Column::Contact(net) => net.clone(),
        Column::Shared(_) => panic!("shared column in the switch strip"),
    };
    let mut fingers: BTreeMap<String, u32> = BTreeMap::new();
    for (index, gate) in stack.gates.iter().enumerate() {
        let bit = &gate.net[1..];
        let mut sides = [net(&stack.columns[index]), net(&stack.columns[index + 1])];
        sides.sort();
        assert_eq!(sides, ["out".to_string(), format!("s{}", bit)], "finger {}", index);
        assert_eq!((gate.l_nm, gate.pad), (SWITCH_L_NM, Side::Bottom));
        *fingers.entry(gate.net.clone()).or_insert(0) += 1;
    }
    for bit in 0..BITS {
        assert_eq!(fingers[&format!("b{}", bit)], 1 << bit);
    }
}

#[test]
fn otrim_netlist_joins_the_array_to_the_switches() {
    let cell = txdac8_otrim("test").unwrap();
    assert_eq!(cell.netlist.ports, ports());
    assert_eq!(ports().join(" "), "out b5 b4 b3 b2 b1 b0 vbn vcn vss");
    let mut switches = 0;
    for device in &cell.netlist.devices {
        match device {
            Device::Instance { subckt, nets, .. } => {
                assert_eq!(subckt, ARRAY_NAME);
                assert_eq!(nets.join(" "), "s5 s4 s3 s2 s1 s0 vbn vcn vss");
            }
            Device::Mos { name, drain, gate, source, bulk, w_nm, l_nm, nf, m, .. } => {
                let bit: u32 = name[2..].parse().unwrap();
                let mut ends = [drain.clone(), source.clone()];
                ends.sort();
                assert_eq!(ends, ["out".to_string(), format!("s{}", bit)]);
                assert_eq!((gate.as_str(), bulk.as_str()), (format!("b{}", bit).as_str(), "vss"));
                assert_eq!((*w_nm, *l_nm, *nf, *m), (SWITCH_W_NM << bit, SWITCH_L_NM, 1 << bit, 1));
                switches += 1;
            }
            other => panic!("unexpected device {:?}", other),
        }
    }
    assert_eq!(switches, 6);

    // Units by bit in the array
    let array = cell.netlist.children.iter().find(|child| child.name == ARRAY_NAME).unwrap();
    let mut units: BTreeMap<String, u32> = BTreeMap::new();
    for device in &array.devices {
        if let Device::Instance { subckt, nets, .. } = device {
            assert_eq!(subckt, UNIT_NAME);
            *units.entry(nets[0].clone()).or_insert(0) += 1;
        }
    }
    for bit in 0..BITS {
        assert_eq!(units[&format!("b{}", bit)], 1 << bit);
    }
    println!("otrim: {} dummies and the spare tied to vss", units["vss"]);
    assert_eq!(units["vss"], 18 * 6 - 63);
}
