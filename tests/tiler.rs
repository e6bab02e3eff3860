//! Tiler

use std::collections::BTreeMap;

use eisen_loom::geom::Rect;
use eisen_loom::lin::{linearity, Segmented};
use eisen_loom::netlist::Device;
use eisen_loom::prim::isrc::{isrc_cas, IsrcSize};
use eisen_loom::tech;
use eisen_loom::tiler::array::{marker, unary_array};
use eisen_loom::tiler::order::{outputs, place, segments, Order, Placement, Segment, ORDERS};
use eisen_loom::tiler::study::{linearity_under, unit_currents, Gradient, SPAN};

const PITCH: (i64, i64) = (8860, 4040);

fn unit() -> eisen_loom::cell::Cell {
    isrc_cas(tech::Device::Nfet01v8, IsrcSize { w_nm: 3000, l1_nm: 6000, l2_nm: 1000 }).unwrap()
}

fn counts(placement: &Placement) -> BTreeMap<Segment, u32> {
    let mut found = BTreeMap::new();
    for row in &placement.grid {
        for segment in row {
            *found.entry(*segment).or_insert(0) += 1;
        }
    }
    found
}

fn centroid(placement: &Placement, segment: Segment) -> (f64, f64) {
    let places = placement.places(segment);
    let n = places.len() as f64;
    let (x, y) = places.iter().fold((0.0, 0.0), |sum, (row, col)| {
        let (x, y) = placement.centre(*row, *col);
        (sum.0 + x, sum.1 + y)
    });
    (x / n, y / n)
}

#[test]
fn every_order_gives_each_segment_its_units() {
    for (rows, cols) in [(4, 4), (16, 16), (4, 8), (8, 8), (2, 8), (8, 16)] {
        for order in ORDERS {
            println!("{} on {} x {}", order.name(), rows, cols);
            let placement = place(order, rows, cols, PITCH).unwrap();
            let wanted: BTreeMap<Segment, u32> = segments(placement.dac.as_ref().unwrap()).into_iter().collect();
            assert_eq!(counts(&placement), wanted, "{} {}x{}", order.name(), rows, cols);
        }
    }
}

#[test]
fn cc_centres_every_unary_segment() {
    let placement = place(Order::Cc, 16, 16, PITCH).unwrap();
    for k in 1..=15 {
        let (x, y) = centroid(&placement, Segment::Unary(k));
        assert!(x.abs() < 1e-9 && y.abs() < 1e-9, "u{} at ({}, {})", k, x, y);
    }
}

#[test]
fn cc_on_4x4_puts_each_odd_unit_opposite_the_next() {
    let placement = place(Order::Cc, 4, 4, PITCH).unwrap();
    for k in (1..15).step_by(2) {
        let (a, b) = (placement.places(Segment::Unary(k))[0], placement.places(Segment::Unary(k + 1))[0]);
        assert_eq!((3 - a.0, 3 - a.1), b, "u{} and u{}", k, k + 1);
    }
}

#[test]
fn q2_walk_is_quadrant_symmetric() {
    let placement = place(Order::Q2Walk, 16, 16, PITCH).unwrap();
    let mirrored = |segment: Segment, flip_row: bool, flip_col: bool| {
        let mut places: Vec<(u32, u32)> = placement.places(segment).iter().map(|(row, col)| (if flip_row { 15 - row } else { *row }, if flip_col { 15 - col } else { *col })).collect();
        places.sort();
        places
    };
    let mut segments_checked: Vec<Segment> = (1..=15).map(Segment::Unary).collect();
    segments_checked.extend([Segment::Binary(3), Segment::Binary(2)]);
    for segment in segments_checked {
        let own = mirrored(segment, false, false);
        assert_eq!(own, mirrored(segment, true, false), "{} about x", segment.name());
        assert_eq!(own, mirrored(segment, false, true), "{} about y", segment.name());
    }
    assert_eq!(mirrored(Segment::Binary(1), false, false), mirrored(Segment::Binary(1), true, true), "b1 through the centre");
}

#[test]
fn q2_walk_on_4x4_steps_through_opposite_quadrants() {
    let placement = place(Order::Q2Walk, 4, 4, PITCH).unwrap();
    let expected = "  u15    u7    u5   u13\n   u3   u11    u9    u1\n   u2   u10   u12    u4\n  u14    u6    u8 spare";
    assert_eq!(placement.text(), expected);
    for k in (1..15).step_by(2) {
        let (a, b) = (centroid(&placement, Segment::Unary(k)), centroid(&placement, Segment::Unary(k + 1)));
        assert!((a.0 + b.0).abs() < 1e-9 && (a.1 + b.1).abs() < 1e-9, "u{} and u{} are not opposite", k, k + 1);
    }
}

#[test]
fn bad_sizes_are_refused() {
    for (rows, cols) in [(3, 4), (4, 32), (0, 4), (2, 4), (2, 2)] {
        assert!(place(Order::Row, rows, cols, PITCH).is_err(), "{} x {}", rows, cols);
    }
    assert!(place(Order::Row, 4, 4, (0, 4040)).is_err());
    assert!(Order::parse("zigzag").is_none());
    assert_eq!(Order::parse("q2-walk"), Some(Order::Q2Walk));
}

#[test]
fn a_bad_pitch_is_named_width_first() {
    println!("pitch errors name width, then height");
    for (pitch, text) in [((-1, 7), "pitch -1 x 7 nm"), ((7, -1), "pitch 7 x -1 nm"), ((0, 5), "pitch 0 x 5 nm")] {
        let message = place(Order::Q2Walk, 4, 4, pitch).unwrap_err().to_string();
        assert!(message.contains(text), "{:?}: {}", pitch, message);
    }
}

#[test]
fn outputs_follow_the_switch_index_order() {
    let dac = Segmented::new(8).unwrap();
    let names: Vec<String> = outputs(&dac).iter().map(|segment| segment.name()).collect();
    assert_eq!(names.first().map(String::as_str), Some("u15"));
    assert_eq!(names[14..].join(" "), "u1 b3 b2 b1 b0");
}

// Linearity checks

#[test]
fn ideal_levels_have_no_error() {
    let levels: Vec<f64> = (0..16).map(|code| 2.0 * code as f64 + 5.0).collect();
    let result = linearity(&levels).unwrap();
    assert!(result.inl_max().0 < 1e-12 && result.dnl_max().0 < 1e-12);
    assert!((result.lsb - 2.0).abs() < 1e-12);
}

#[test]
fn worst_errors_are_found_in_both_orders() {
    // One step 0.3 LSB long and another 0.2 LSB short, then swapped
    for (first, second, worst_code) in [(1.3, 0.8, 3), (0.8, 1.3, 6)] {
        let mut levels = vec![0.0];
        for code in 1..=8 {
            let step = if code == 3 { first } else if code == 6 { second } else { 1.0 };
            levels.push(levels[code - 1] + step);
        }
        let result = linearity(&levels).unwrap();
        let lsb = levels[8] / 8.0;
        let (dnl, at) = result.dnl_max();
        assert_eq!(at, worst_code);
        assert!((dnl - (1.3 / lsb - 1.0).abs()).abs() < 1e-12, "{}", dnl);
    }
}

#[test]
fn garbled_levels_fail() {
    assert!(linearity(&[0.0, 1.0]).is_err());
    assert!(linearity(&[0.0, f64::NAN, 2.0]).is_err());
    assert!(linearity(&[3.0, 2.0, 1.0]).is_err());
    assert!(linearity(&[1.0, 1.0, 1.0]).is_err());
    let dac = Segmented::new(8).unwrap();
    assert!(dac.levels(&[1.0; 14], &[1.0; 4]).is_err());
    assert!(dac.levels(&[1.0; 15], &[1.0; 3]).is_err());
    assert!(Segmented::new(3).is_err());
}

#[test]
fn levels_add_the_unary_and_binary_segments() {
    let dac = Segmented::new(8).unwrap();
    let unary: Vec<f64> = (1..=15).map(|k| 16.0 + k as f64 * 0.01).collect();
    let binary = [1.001, 2.002, 4.0, 8.0];
    let levels = dac.levels(&unary, &binary).unwrap();
    assert_eq!(levels[0], 0.0);
    assert!((levels[0x0F] - 15.003).abs() < 1e-12);
    assert!((levels[0x10] - 16.01).abs() < 1e-12);
    assert!((levels[0x23] - (16.01 + 16.02 + 1.001 + 2.002)).abs() < 1e-12);
}

// Gradient study

/// Row order under a y gradient of 1 %: unary segment k fills row k - 1, whose units carry
/// 1 + 0.01 (k - 1) / 15; the binary bits fill row 15, at 1.01.
fn row_order_by_hand(code: u32) -> f64 {
    let a = 16.0 * SPAN / 15.0;
    let level = |code: u32| {
        let (m, j) = ((code >> 4) as f64, (code & 15) as f64);
        16.0 * m + a * m * (m - 1.0) / 2.0 + j * (1.0 + SPAN)
    };
    let lsb = level(255) / 255.0;
    level(code) / lsb - code as f64
}

#[test]
fn row_order_under_a_y_gradient_matches_the_hand_calculation() {
    let placement = place(Order::Row, 16, 16, PITCH).unwrap();
    let result = linearity_under(&placement, Gradient::Y, SPAN).unwrap();
    for code in 0..256 {
        assert!((result.inl[code] - row_order_by_hand(code as u32)).abs() < 1e-9, "code {}", code);
    }
    let (inl, at) = result.inl_max();
    assert_eq!(at, 128);
    assert!((inl - 0.3371).abs() < 2e-4, "{}", inl);
    // First unary step: 16 - 15 x 1.01 = 0.85 in units of about 1.005
    let (dnl, at) = result.dnl_max();
    assert_eq!(at, 16);
    assert!((dnl - 0.1542).abs() < 2e-4, "{}", dnl);
}

#[test]
fn gradients_spread_one_percent_in_the_right_sense() {
    let placement = place(Order::Row, 16, 16, PITCH).unwrap();
    for gradient in [Gradient::X, Gradient::Y, Gradient::Diagonal, Gradient::Bowl] {
        let units = unit_currents(&placement, gradient, SPAN).unwrap();
        let all: Vec<f64> = units.iter().flatten().copied().collect();
        let (low, high) = (all.iter().copied().fold(f64::INFINITY, f64::min), all.iter().copied().fold(f64::NEG_INFINITY, f64::max));
        assert!((low - 1.0).abs() < 1e-12 && (high - 1.01).abs() < 1e-12, "{:?}", gradient);
    }
    let x = unit_currents(&placement, Gradient::X, SPAN).unwrap();
    assert!(x[0][15] > x[0][0], "x rises to the right");
    let y = unit_currents(&placement, Gradient::Y, SPAN).unwrap();
    assert!(y[15][0] > y[0][0], "y rises upwards");
    let bowl = unit_currents(&placement, Gradient::Bowl, SPAN).unwrap();
    assert!(bowl[0][0] > bowl[7][7] && bowl[15][15] > bowl[8][8], "the bowl is lowest at the centre");
    assert!(unit_currents(&placement, Gradient::X, -0.01).is_err());
}

#[test]
fn centred_orders_cancel_linear_gradients_and_q2_walk_the_bowl() {
    let inl = |order: Order, gradient: Gradient| linearity_under(&place(order, 16, 16, PITCH).unwrap(), gradient, SPAN).unwrap().inl_max().0;
    for order in [Order::Cc, Order::Q2Walk] {
        for gradient in [Gradient::X, Gradient::Y, Gradient::Diagonal] {
            assert!(inl(order, gradient) < 0.01, "{} under {:?}", order.name(), gradient);
        }
    }
    assert!(inl(Order::Row, Gradient::Y) > 0.3);
    assert!(inl(Order::Q2Walk, Gradient::Bowl) < inl(Order::Cc, Gradient::Bowl) / 5.0);
}

// Array checks

fn instances(cell: &eisen_loom::cell::Cell) -> Vec<(String, Vec<String>)> {
    cell.netlist
        .devices
        .iter()
        .map(|device| match device {
            Device::Instance { name, nets, .. } => (name.clone(), nets.clone()),
            other => panic!("{} is a bare device in the array", other.name()),
        })
        .collect()
}

#[test]
fn array_netlist_holds_every_unit_and_dummy() {
    let unit = unit();
    for (size, dummies) in [(4u32, 21usize), (16, 69)] {
        let placement = place(Order::Q2Walk, size, size, PITCH).unwrap();
        let cell = unary_array("array", &unit, &placement, "test").unwrap();
        let all = instances(&cell);
        assert_eq!(all.len(), ((size + 2) * (size + 2)) as usize);
        let dummy_count = all.iter().filter(|(_, nets)| nets.iter().all(|net| net == "vss")).count();
        assert_eq!(dummy_count, dummies, "{} x {}: a ring of dummies and the spare", size, size);
        let mut per_output: BTreeMap<String, u32> = BTreeMap::new();
        for (_, nets) in &all {
            if nets[1] == "vbn" {
                assert_eq!((nets[2].as_str(), nets[3].as_str()), ("vcn", "vss"));
                *per_output.entry(nets[0].clone()).or_insert(0) += 1;
            }
        }
        for (segment, units) in segments(placement.dac.as_ref().unwrap()) {
            if segment != Segment::Spare {
                assert_eq!(per_output.get(&segment.name()), Some(&units), "{}", segment.name());
            }
        }
        let spice = cell.netlist.to_spice("test").unwrap();
        assert!(!spice.contains(" m=") || spice.lines().filter(|line| line.contains(" m=")).all(|line| line.contains("sky130_fd_pr__")), "m= on a project subcircuit");
    }
}

#[test]
fn array_pins_marker_and_ring() {
    let unit = unit();
    let placement = place(Order::Q2Walk, 4, 4, PITCH).unwrap();
    let cell = unary_array("array4x4", &unit, &placement, "test").unwrap();
    let ports: Vec<&str> = cell.netlist.ports.iter().map(String::as_str).collect();
    assert_eq!(ports.join(" "), "u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 vbn vcn vss");
    let bound = cell.bbox().unwrap();
    let mark = marker(&cell).expect("a marker");
    assert!(cell.notes.iter().any(|note| note.text == tech::MATCHED_ARRAY && mark.contains(&Rect { x0: note.at.x, y0: note.at.y, x1: note.at.x, y1: note.at.y })));

    // Pin edges and order
    let mut last_x = i64::MIN;
    for port in &ports[..15] {
        let pin = cell.pins.iter().find(|pin| pin.name == *port).unwrap();
        assert_eq!((pin.layer, pin.rect.y0), (tech::MET2, bound.y0), "{}", port);
        assert!(pin.rect.x0 > last_x, "{} out of order", port);
        last_x = pin.rect.x0;
    }
    for port in ["vbn", "vcn", "vss"] {
        let pin = cell.pins.iter().find(|pin| pin.name == port).unwrap();
        assert_eq!(pin.rect.y1, bound.y1, "{}", port);
    }

    // Ring taps outside the marker
    let taps: Vec<Rect> = cell.shapes.iter().filter(|shape| shape.layer == tech::TAP && !mark.overlaps(&shape.rect)).map(|shape| shape.rect).collect();
    for (side, found) in [
        ("left", taps.iter().any(|tap| tap.x1 <= mark.x0 && tap.y0 < mark.y0 && tap.y1 > mark.y1)),
        ("right", taps.iter().any(|tap| tap.x0 >= mark.x1 && tap.y0 < mark.y0 && tap.y1 > mark.y1)),
        ("bottom", taps.iter().any(|tap| tap.y1 <= mark.y0 && tap.x0 < mark.x0 && tap.x1 > mark.x1)),
        ("top", taps.iter().any(|tap| tap.y0 >= mark.y1 && tap.x0 < mark.x0 && tap.x1 > mark.x1)),
    ] {
        assert!(found, "no ring tap on the {} side", side);
    }
}

#[test]
fn array_refuses_a_placement_of_another_pitch() {
    let unit = unit();
    let placement = place(Order::Row, 4, 4, (8000, 4040)).unwrap();
    assert!(unary_array("array", &unit, &placement, "test").is_err());
}

#[test]
fn every_size_and_order_draws() {
    let unit = unit();
    for rows in [2u32, 4, 8, 16] {
        for cols in [2u32, 4, 8, 16] {
            if rows * cols < 16 {
                continue;
            }
            for order in ORDERS {
                println!("drawing {} x {} in {}", rows, cols, order.name());
                let placement = place(order, rows, cols, PITCH).unwrap();
                let cell = unary_array("array", &unit, &placement, "test").unwrap();
                assert_eq!(cell.netlist.devices.len(), ((rows + 2) * (cols + 2)) as usize);
            }
        }
    }
}

#[test]
fn ring_bridges_an_implant_gap_under_the_spacing_only() {
    use eisen_loom::cell::Cell;
    use eisen_loom::prim::ring::{draw, RingKind};
    use eisen_loom::tech::rule;

    // Psdm gaps under and at the implant spacing
    for (gap, bridged) in [(rule::IMPLANT_MIN - 5, true), (rule::IMPLANT_MIN, false), (30, true)] {
        let inner = Rect::new(0, 0, 20_000, 10_000).unwrap();
        let implant_edge = inner.x0 + rule::IMPLANT_ENC;
        let mut cell = Cell::new("probe", &[], "test");
        let inside = Rect::new(implant_edge + gap, 4_000, implant_edge + gap + 1_000, 6_000).unwrap();
        cell.add(tech::PSDM, inside);
        draw(&mut cell, RingKind::P, inner).unwrap();
        let bridge = Rect::new(implant_edge, 4_000, inside.x0, 6_000).unwrap();
        let found = cell.shapes.iter().any(|shape| shape.layer == tech::PSDM && shape.rect == bridge);
        assert_eq!(found, bridged, "gap {} nm", gap);
    }

    // N+ implant left unbridged
    let inner = Rect::new(0, 0, 20_000, 10_000).unwrap();
    let mut cell = Cell::new("probe", &[], "test");
    let near = Rect::new(inner.x1 - rule::IMPLANT_ENC - 30 - 1_000, 4_000, inner.x1 - rule::IMPLANT_ENC - 30, 6_000).unwrap();
    cell.add(tech::NSDM, near);
    draw(&mut cell, RingKind::P, inner).unwrap();
    assert!(!cell.shapes.iter().any(|shape| shape.layer == tech::PSDM && shape.rect.y0 == near.y0), "a p ring bridges only to p+ implant");
}
