//! Patterns, rings, mirrors and pairs

use eisen_loom::cell::Cell;
use eisen_loom::geom::Rect;
use eisen_loom::netlist::Device as NetDevice;
use eisen_loom::prim::mirror::{self, Mirror};
use eisen_loom::prim::mos::mos_cell;
use eisen_loom::prim::pair::{self, Pair};
use eisen_loom::prim::pattern::{self, Pattern, Placement, Slot};
use eisen_loom::prim::ring::{self, RingKind};
use eisen_loom::tech::{self, rule, Device};

fn shapes(cell: &Cell, layer: tech::Layer) -> Vec<Rect> {
    cell.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
}

fn body(text: &str) -> Vec<String> {
    text.lines().filter(|line| !line.starts_with('*')).map(|line| line.to_string()).collect()
}

const RATIOS: [(u32, u32); 10] = [(1, 4), (4, 1), (2, 2), (3, 2), (2, 3), (1, 2), (2, 1), (6, 4), (4, 6), (1, 8)];
const EVEN: [(u32, u32); 6] = [(2, 8), (8, 2), (4, 4), (2, 2), (6, 2), (2, 6)];

fn mirror_spec(pattern: Pattern, ratio: (u32, u32)) -> Mirror {
    Mirror { device: Device::Nfet01v8, w_finger_nm: 1000, l_nm: 1000, ratio, pattern, dummies: 1, ring: Some(RingKind::P) }
}

#[test]
fn abba_and_cc_centre_in_x_and_y() {
    println!("abba over {} ratios, cc over {}", RATIOS.len(), EVEN.len());
    for (a, b) in RATIOS {
        let placement = pattern::place(Pattern::Abba, a, b).unwrap();
        let (ca, cb) = (placement.centroid(Slot::A), placement.centroid(Slot::B));
        assert!((ca.0 - cb.0).abs() < 1e-12 && (ca.1 - cb.1).abs() < 1e-12, "abba {}:{} {} {:?} {:?}", a, b, placement.text(), ca, cb);
        assert!(placement.centred());
    }
    for (a, b) in EVEN {
        let placement = pattern::place(Pattern::Cc, a, b).unwrap();
        assert_eq!(placement.rows.len(), 2);
        let (ca, cb) = (placement.centroid(Slot::A), placement.centroid(Slot::B));
        assert!((ca.0 - cb.0).abs() < 1e-12 && (ca.1 - cb.1).abs() < 1e-12, "cc {}:{} {}", a, b, placement.text());
    }
}

#[test]
fn every_pattern_keeps_the_counts_and_equal_rows() {
    for pattern in pattern::PATTERNS {
        for (a, b) in RATIOS.iter().chain(EVEN.iter()) {
            let Ok(placement) = pattern::place(pattern, *a, *b) else { continue };
            assert_eq!((placement.count(Slot::A), placement.count(Slot::B)), (*a, *b), "{} {}:{}", pattern.name(), a, b);
            assert!(placement.rows.iter().all(|row| row.len() == placement.rows[0].len()));
        }
    }
}

#[test]
fn known_placements() {
    assert_eq!(pattern::place(Pattern::Abba, 1, 4).unwrap().text(), "BBABB");
    assert_eq!(pattern::place(Pattern::Abba, 2, 2).unwrap().text(), "ABBA");
    assert_eq!(pattern::place(Pattern::Abab, 2, 2).unwrap().text(), "ABAB");
    assert_eq!(pattern::place(Pattern::Row, 2, 4).unwrap().text(), "BBAABB");
    assert_eq!(pattern::place(Pattern::Row, 4, 1).unwrap().text(), "AABAA");
    // Upper row first
    assert_eq!(pattern::place(Pattern::Cc, 4, 4).unwrap().text(), "BABA/ABAB");
}

#[test]
fn unequal_counts_in_both_orders_centre_alike() {
    for (a, b) in [(1, 4), (2, 6), (3, 2), (1, 2)] {
        for pattern in pattern::PATTERNS {
            let forward = pattern::place(pattern, a, b).map(|placement| placement.centred()).unwrap_or(false);
            let backward = pattern::place(pattern, b, a).map(|placement| placement.centred()).unwrap_or(false);
            assert_eq!(forward, backward, "{} {}:{} against {}:{}", pattern.name(), a, b, b, a);
        }
    }
}

#[test]
fn a_unit_one_place_off_is_not_centred() {
    // ABBA centred, BABA not, nor unequal rows
    let centred = Placement { rows: vec![vec![Slot::A, Slot::B, Slot::B, Slot::A]] };
    assert!(centred.centred());
    let moved = Placement { rows: vec![vec![Slot::B, Slot::A, Slot::B, Slot::A]] };
    assert!(!moved.centred());
    assert_eq!(moved.offset(), (-1.0, 0.0));
    let lopsided = Placement { rows: vec![vec![Slot::A, Slot::B, Slot::B, Slot::A], vec![Slot::B, Slot::A, Slot::A, Slot::B]] };
    assert!(lopsided.centred());
    let upper_heavy = Placement { rows: vec![vec![Slot::B, Slot::B], vec![Slot::A, Slot::A]] };
    assert!(!upper_heavy.centred());
    assert_eq!(upper_heavy.offset(), (0.0, -1.0));
}

#[test]
fn uncentred_ratios_are_refused_with_the_patterns_that_centre_them() {
    let error = pattern::place_centred(Pattern::Cc, 1, 4).unwrap_err().to_string();
    assert!(error.contains("cc does not centre 1:4") && error.contains("row, abab, abba"), "{}", error);
    let error = pattern::place_centred(Pattern::Abab, 2, 2).unwrap_err().to_string();
    assert!(error.contains("abab does not centre 2:2") && error.contains("row, abba, cc"), "{}", error);
    let error = pattern::place_centred(Pattern::Abba, 1, 1).unwrap_err().to_string();
    assert!(error.contains("no pattern centres it"), "{}", error);
    for (a, b) in [(0, 4), (4, 0), (65, 1), (1, 65)] {
        let error = pattern::place_centred(Pattern::Abba, a, b).unwrap_err().to_string();
        assert!(error.contains("from 1 to 64"), "{}:{} {}", a, b, error);
    }
    assert!(pattern::place_centred(Pattern::Abba, 64, 64).is_ok());
}

#[test]
fn mirror_netlist_against_the_fixture() {
    let spec = Mirror { device: Device::Nfet01v8, w_finger_nm: 3000, l_nm: 12000, ratio: (1, 4), pattern: Pattern::Abba, dummies: 1, ring: Some(RingKind::P) };
    let cell = mirror::mirror("mirror_1to4", &spec, "test").unwrap();
    let text = cell.netlist.to_spice("test").unwrap();
    assert_eq!(body(&text), body(include_str!("fixtures/mirror_1to4.spice")));
}

#[test]
fn mirror_widths_follow_the_ratio_in_both_orders() {
    for (a, b) in [(1, 4), (4, 1), (2, 6), (6, 2)] {
        let cell = mirror::mirror("m", &mirror_spec(Pattern::Abba, (a, b)), "test").unwrap();
        let width = |name: &str| match cell.netlist.devices.iter().find(|device| device.name() == name) {
            Some(NetDevice::Mos { w_nm, nf, .. }) => (*w_nm, *nf),
            other => panic!("{:?}", other),
        };
        assert_eq!(width("M1"), (2000 * a as i64, 2 * a), "{}:{}", a, b);
        assert_eq!(width("M2"), (2000 * b as i64, 2 * b), "{}:{}", a, b);
        assert_eq!(width("MD"), (2000, 2));
    }
}

#[test]
fn dummies_are_shorted_to_the_source() {
    let spec = Pair { device: Device::Pfet01v8, w_finger_nm: 1000, l_nm: 1000, units: 2, pattern: Pattern::Cc, dummies: 2, ring: Some(RingKind::N) };
    let cell = pair::pair("p", &spec, "test").unwrap();
    match cell.netlist.devices.iter().find(|device| device.name() == "MD") {
        Some(NetDevice::Mos { drain, gate, source, bulk, nf, .. }) => {
            assert_eq!((drain.as_str(), gate.as_str(), source.as_str(), bulk.as_str()), ("s", "s", "s", "b"));
            // Two rows, ends and fingers
            assert_eq!(*nf, 8);
        }
        other => panic!("{:?}", other),
    }
}

#[test]
fn interdigitated_pair_is_a_unit_off_centre() {
    let spec = Pair { device: Device::Nfet01v8, w_finger_nm: 1000, l_nm: 1000, units: 4, pattern: Pattern::Abab, dummies: 1, ring: Some(RingKind::P) };
    assert_eq!(spec.placement().unwrap().offset(), (1.0, 0.0));
    assert!(pair::pair("p", &spec, "test").is_ok());
    let abba = Pair { pattern: Pattern::Abba, units: 3, ..spec.clone() };
    let message = abba.placement().unwrap_err().to_string();
    assert!(message.contains("abba does not centre 3 units of each device") && message.contains("even count") && message.contains("abab"), "{}", message);
    assert!(!message.contains("make one count even"), "{}", message);
    let row = Pair { pattern: Pattern::Row, units: 51, ..spec.clone() };
    assert!(row.placement().unwrap_err().to_string().contains("row does not centre 51 units"));
    let even = Pair { pattern: Pattern::Row, units: 50, ..spec.clone() };
    assert!(even.placement().unwrap().centred());
}

#[test]
fn ring_kind_follows_the_bulk() {
    let error = mirror::mirror("m", &Mirror { ring: Some(RingKind::N), ..mirror_spec(Pattern::Abba, (1, 4)) }, "test").unwrap_err().to_string();
    assert!(error.contains("nfet_01v8 takes p"), "{}", error);
    let pfet = Mirror { device: Device::Pfet01v8, ring: Some(RingKind::P), ..mirror_spec(Pattern::Abba, (1, 4)) };
    assert!(mirror::mirror("m", &pfet, "test").unwrap_err().to_string().contains("pfet_01v8 takes n"));
    assert!(mos_cell("m", Device::Nfet01v8, 1000, 500, 2, Some(RingKind::N)).is_err());
    assert!(mos_cell("m", Device::Pfet01v8, 1000, 500, 2, Some(RingKind::N)).is_ok());
}

#[test]
fn a_long_row_without_a_ring_is_refused() {
    // 2 x 2 units of two 10 um fingers plus end dummies: about 103 um of diffusion
    let long = Mirror { ring: None, l_nm: 10_000, ..mirror_spec(Pattern::Abba, (2, 2)) };
    let error = mirror::mirror("m", &long, "test").unwrap_err().to_string();
    assert!(error.contains("needs a ring") && error.contains("LU.2"), "{}", error);
    let short = Mirror { ring: None, ..mirror_spec(Pattern::Abba, (2, 2)) };
    assert!(mirror::mirror("m", &short, "test").is_ok());
    let many = Mirror { dummies: 5, ..mirror_spec(Pattern::Abba, (2, 2)) };
    assert!(mirror::mirror("m", &many, "test").unwrap_err().to_string().contains("from 0 to 4"));
}

/// Closed tap ring, clear inside
fn check_ring(cell: &Cell, kind: RingKind) {
    let taps = shapes(cell, tech::TAP);
    let met1 = shapes(cell, tech::MET1);
    let bound = eisen_loom::geom::bbox(taps.iter()).unwrap();
    let outer: Vec<&Rect> = taps.iter().filter(|tap| tap.x0 == bound.x0 || tap.x1 == bound.x1 || tap.y0 == bound.y0 || tap.y1 == bound.y1).collect();
    assert!(outer.len() >= 4, "{} ring bars", outer.len());
    let inner = bound.grow(-rule::RING_TAP_W);
    // Probes at corners and mid-sides
    for point in [(bound.x0 + 10, bound.y0 + 10), (bound.x1 - 10, bound.y1 - 10), (bound.x0 + 10, bound.y1 - 10), (bound.x1 - 10, bound.y0 + 10), ((bound.x0 + bound.x1) / 2, bound.y0 + 10), (bound.x0 + 10, (bound.y0 + bound.y1) / 2)] {
        let probe = Rect::new(point.0 / 5 * 5, point.1 / 5 * 5, point.0 / 5 * 5 + 5, point.1 / 5 * 5 + 5).unwrap();
        assert!(taps.iter().any(|tap| tap.contains(&probe)), "tap gap at {:?}", point);
        assert!(met1.iter().any(|rect| rect.contains(&probe)), "met1 gap at {:?}", point);
    }
    // Diffusion clear of the ring
    for diff in shapes(cell, tech::DIFF) {
        assert!(inner.grow(-rule::TAP_TO_DIFF).contains(&diff), "{:?} in {:?}", diff, inner);
    }

    // N-well only on n rings
    let well = shapes(cell, tech::NWELL);
    match kind {
        RingKind::N => assert!(well.iter().any(|rect| rect.contains(&bound.grow(rule::NWELL_ENC)))),
        RingKind::P => assert!(well.is_empty()),
    }
}

#[test]
fn rings_close_around_every_cell_that_asks() {
    println!("rings around mos strips, a mirror and a pair");
    check_ring(&mos_cell("m", Device::Pfet01v8, 420, 150, 1, Some(RingKind::N)).unwrap(), RingKind::N);
    check_ring(&mos_cell("m", Device::Nfet01v8, 420, 150, 1, Some(RingKind::P)).unwrap(), RingKind::P);
    check_ring(&mos_cell("m", Device::Nfet01v8, 5000, 1000, 7, Some(RingKind::P)).unwrap(), RingKind::P);
    check_ring(&mirror::mirror("m", &mirror_spec(Pattern::Cc, (2, 8)), "test").unwrap(), RingKind::P);
    let spec = Pair { device: Device::Pfet01v8, w_finger_nm: 4000, l_nm: 2000, units: 4, pattern: Pattern::Cc, dummies: 1, ring: Some(RingKind::N) };
    check_ring(&pair::pair("p", &spec, "test").unwrap(), RingKind::N);
}

#[test]
fn an_n_ring_refuses_n_diffusion() {
    let mut cell = mos_cell("m", Device::Nfet01v8, 1000, 500, 1, None).unwrap();
    let error = ring::wrap(&mut cell, RingKind::N).unwrap_err().to_string();
    assert!(error.contains("p-channel devices only"), "{}", error);
    let mut empty = Cell::new("e", &[], "test");
    assert!(ring::wrap(&mut empty, RingKind::P).unwrap_err().to_string().contains("nothing to put a ring around"));
}

#[test]
fn clm_error_against_a_schematic_run() {
    // Schematic mirror_dc run, tt
    let text = include_str!("fixtures/mirror_dc_tt_schematic.txt");
    let names = ["ratio_err_pct", "iout_ua", "vin_v", "vout_v", "rout_mohm"];
    let values = eisen_loom::ngspice::parse_values(text, &names).unwrap();
    let hand = mirror::clm_error_pct(values["vin_v"], values["vout_v"], values["rout_mohm"] * 1e6, values["iout_ua"] * 1e-6).unwrap();
    let bench = values["ratio_err_pct"];
    println!("hand {:.4} %, bench {:.4} %", hand, bench);
    assert!((hand / bench - 1.0).abs() < 0.05, "hand {} against bench {}", hand, bench);

    // Vout above vin: more current
    assert!(mirror::clm_error_pct(0.8, 0.9, 1e6, 1e-5).unwrap() > 0.0);
    assert!(mirror::clm_error_pct(0.9, 0.8, 1e6, 1e-5).unwrap() < 0.0);
    assert!(mirror::clm_error_pct(0.8, 0.9, 0.0, 1e-5).is_err());
    assert!(mirror::clm_error_pct(0.8, f64::NAN, 1e6, 1e-5).is_err());

    // Whole-current drop and just short
    assert!(mirror::clm_error_pct(0.8, 10.8, 1e6, 1e-5).is_err());
    assert!(mirror::clm_error_pct(0.8, 10.79, 1e6, 1e-5).unwrap() > 1e4);
}

#[test]
fn the_ring_reach_is_the_farthest_diffusion_from_the_nearest_bar() {
    println!("reach of one diffusion box, near the left bar and near the top bar");
    let inset = (rule::RING_TAP_W - rule::LICON) / 2;
    let mut cell = Cell::new("r", &[], "test");
    cell.add(tech::DIFF, Rect::new(0, 0, 40_000, 20_000).unwrap());
    let drawn = ring::wrap(&mut cell, RingKind::P).unwrap();
    let inner = drawn.inner;
    let half_height = (inner.y1 - inner.y0) / 2;
    assert_eq!(ring::farthest(&cell, &drawn), half_height + inset);

    // Tall box, sides nearer
    let mut tall = Cell::new("t", &[], "test");
    tall.add(tech::DIFF, Rect::new(0, 0, 20_000, 40_000).unwrap());
    let drawn = ring::wrap(&mut tall, RingKind::P).unwrap();
    assert_eq!(ring::farthest(&tall, &drawn), (drawn.inner.x1 - drawn.inner.x0) / 2 + inset);

    // Farther of two boxes
    for order in [[(0, 2_000), (0, 30_000)], [(0, 30_000), (0, 2_000)]] {
        let mut two = Cell::new("two", &[], "test");
        for (y0, y1) in order {
            two.add(tech::DIFF, Rect::new(0, y0, 60_000, y1).unwrap());
        }
        let drawn = ring::wrap(&mut two, RingKind::P).unwrap();
        assert_eq!(ring::farthest(&two, &drawn), (drawn.inner.y1 - drawn.inner.y0) / 2 + inset);
    }
}

#[test]
fn wide_fingers_inside_a_ring_are_refused_by_rule() {
    println!("mirror and pair one grid step past the reach, and at it");
    let past = Mirror { w_finger_nm: 26_915, l_nm: 12_000, ..mirror_spec(Pattern::Abba, (1, 4)) };
    let error = mirror::mirror("m", &past, "test").err().map(|error| error.to_string()).unwrap_or_default();
    assert!(error.contains("--w") && error.contains("LU.2") && error.contains("at most 26.91 um"), "{}", error);
    assert!(mirror::mirror("m", &Mirror { w_finger_nm: 26_910, ..past }, "test").is_ok());
    let spec = Pair { device: Device::Pfet01v8, w_finger_nm: 26_335, l_nm: 2000, units: 4, pattern: Pattern::Abba, dummies: 1, ring: Some(RingKind::N) };
    let error = pair::pair("p", &spec, "test").err().map(|error| error.to_string()).unwrap_or_default();
    assert!(error.contains("LU.3") && error.contains("at most 26.33 um"), "{}", error);
    assert!(pair::pair("p", &Pair { w_finger_nm: 26_330, ..spec }, "test").is_ok());
    let error = mos_cell("m", Device::Pfet01v8, 30_000, 1000, 40, Some(RingKind::N)).err().map(|error| error.to_string()).unwrap_or_default();
    assert!(error.contains("LU.3"), "{}", error);
}
