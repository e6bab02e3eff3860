//! Logic rows and txdac8_dig

use std::collections::BTreeMap;

use eisen_loom::cell::Cell;
use eisen_loom::dac::dig::{self, load_columns, slice_inputs};
use eisen_loom::dac::interface::{segment, switch_pattern, DIG_CODES, units_on_outp, Source, SEGMENTS};
use eisen_loom::netlist::Device;
use eisen_loom::prim::logic::{self, build_row, compose, inv, nand2, nor2, Diff, Fragment, RowSpec, VDD, VSS};
use eisen_loom::geom::Rect;
use eisen_loom::tech;

/// Static levels from rail paths
fn settle(cell: &Cell, inputs: &BTreeMap<String, bool>) -> BTreeMap<String, bool> {
    let mut levels = inputs.clone();
    levels.insert(VDD.into(), true);
    levels.insert(VSS.into(), false);

    // Channels by net
    let mut channels: BTreeMap<String, Vec<(bool, String, String)>> = BTreeMap::new();
    for device in &cell.netlist.devices {
        if let Device::Mos { model, drain, gate, source, .. } = device {
            let pfet = model.contains("pfet");
            channels.entry(drain.clone()).or_default().push((pfet, gate.clone(), source.clone()));
            channels.entry(source.clone()).or_default().push((pfet, gate.clone(), drain.clone()));
        }
    }
    let nets: Vec<String> = channels.keys().cloned().collect();
    for _ in 0..64 {
        let mut changed = false;
        for net in &nets {
            if inputs.contains_key(net) || net == VDD || net == VSS {
                continue;
            }
            let reaches = |rail: &str, pfet: bool| -> bool {
                let mut seen = vec![net.clone()];
                let mut frontier = vec![net.clone()];
                while let Some(node) = frontier.pop() {
                    if node == rail {
                        return true;
                    }
                    for (is_p, gate, other) in channels.get(&node).into_iter().flatten() {
                        if *is_p == pfet && levels.get(gate) == Some(&!pfet) && !seen.contains(other) {
                            seen.push(other.clone());
                            frontier.push(other.clone());
                        }
                    }
                }
                false
            };
            let level = match (reaches(VDD, true), reaches(VSS, false)) {
                (true, false) => Some(true),
                (false, true) => Some(false),
                _ => None,
            };
            if let Some(level) = level {
                if levels.get(net) != Some(&level) {
                    levels.insert(net.clone(), level);
                    changed = true;
                }
            }
        }
        if !changed {
            break;
        }
    }
    levels
}

fn code_inputs(code: u8) -> BTreeMap<String, bool> {
    let mut inputs: BTreeMap<String, bool> = (0..8).map(|bit| (format!("d{}", bit), code >> bit & 1 == 1)).collect();
    inputs.insert("clk".into(), false);
    inputs
}

#[test]
fn decoder_truth_table_from_the_netlist() {
    let cell = dig::txdac8_dig("test").unwrap();
    for nibble in 0..16u8 {
        for low in [0x0u8, 0x5, 0xA, 0xF] {
            let code = nibble << 4 | low;
            let levels = settle(&cell, &code_inputs(code));
            for index in 0..SEGMENTS {
                let expected = match segment(index).source {
                    Source::Bit(bit) => code >> bit & 1 == 1,
                    Source::Thermometer(k) => nibble >= k,
                };
                let net = format!("S{}_t", index);
                assert_eq!(levels.get(&net), Some(&expected), "code 0x{:02X}: {} of sw{}", code, net, index);
            }
        }
        println!("nibble {:X}: every t_k and bit decoded", nibble);
    }
}

#[test]
fn slice_inputs_form_the_thermometer() {
    // t = NAND(a2, NAND(a1, b1)) = not a2 or (a1 and b1), with h_j = d[7:6] >= j and l_j = d[5:4] >= j
    for nibble in 0..16u8 {
        let (high, low) = (nibble >> 2, nibble & 3);
        let value = |net: &str| -> bool {
            match net {
                VDD => true,
                _ if net.starts_with("hb") => high < net[2..].parse::<u8>().unwrap(),
                _ if net.starts_with('h') => high >= net[1..].parse::<u8>().unwrap(),
                _ if net.starts_with('l') => low >= net[1..].parse::<u8>().unwrap(),
                _ => panic!("unexpected input {}", net),
            }
        };
        for k in 1..16u8 {
            let (a1, b1, a2) = slice_inputs(3 + k as usize);
            let t = !value(&a2) || (value(&a1) && value(&b1));
            assert_eq!(t, nibble >= k, "nibble {} t_{} from {} {} {}", nibble, k, a1, b1, a2);
        }
    }
    for bit in 0..4 {
        assert_eq!(slice_inputs(bit), (format!("e{}", bit), VDD.to_string(), VDD.to_string()));
    }
    println!("slice inputs of all 15 thermometer slices and 4 bits");
}

#[test]
fn expected_patterns_against_the_interface_table() {
    // Four bits, then t1-t15
    let cases: [(u8, &str); 10] = [
        (0x00, "0000 000000000000000"),
        (0x01, "1000 000000000000000"),
        (0x02, "0100 000000000000000"),
        (0x04, "0010 000000000000000"),
        (0x08, "0001 000000000000000"),
        (0x0F, "1111 000000000000000"),
        (0x10, "0000 100000000000000"),
        (0x7F, "1111 111111100000000"),
        (0x80, "0000 111111110000000"),
        (0xFF, "1111 111111111111111"),
    ];
    for (code, text) in cases {
        let expected: Vec<bool> = text.chars().filter(|c| *c != ' ').map(|c| c == '1').collect();
        assert_eq!(switch_pattern(code).to_vec(), expected, "code 0x{:02X}", code);
        assert_eq!(units_on_outp(code), code as u32, "code 0x{:02X}", code);
        println!("code 0x{:02X}: {}", code, text);
    }
    assert_eq!(segment(3).weight, 8);
    assert_eq!(segment(4).weight, 16);
}

#[test]
fn bench_codes_hold_every_nibble_and_bit_both_ways() {
    let codes = DIG_CODES;
    println!("{} codes, every nibble, every output rising and falling", codes.len());
    assert_eq!(codes.len(), 18);
    for nibble in 0..16u8 {
        assert!(codes.iter().any(|code| code >> 4 == nibble), "nibble {}", nibble);
    }
    for index in 0..SEGMENTS {
        let levels: Vec<bool> = codes.iter().map(|code| switch_pattern(*code)[index]).collect();
        let rises = levels.windows(2).filter(|pair| !pair[0] && pair[1]).count();
        let falls = levels.windows(2).filter(|pair| pair[0] && !pair[1]).count();
        assert!(rises >= 1 && falls >= 1, "sw{} rises {} and falls {} times", index, rises, falls);
    }

    println!("an edge where unary outputs fall while sw0 rises");
    let unary: Vec<usize> = (0..SEGMENTS).filter(|index| matches!(segment(*index).source, Source::Thermometer(_))).collect();
    let found = codes.windows(2).any(|pair| {
        let (before, after) = (switch_pattern(pair[0]), switch_pattern(pair[1]));
        !before[0] && after[0] && unary.iter().any(|index| before[*index] && !after[*index])
    });
    assert!(found, "no such edge");
    assert!(codes.windows(2).any(|pair| pair == [0xFE, 0x41]));
}

#[test]
fn dig_ports_pins_and_devices() {
    let cell = dig::txdac8_dig("test").unwrap();
    let ports = dig::ports();
    assert_eq!(cell.netlist.ports, ports);
    assert_eq!(ports.len(), 1 + 8 + 2 * SEGMENTS + 2);
    assert_eq!(&ports[..2], ["clk", "d7"]);
    assert_eq!(&ports[9..11], ["sw18", "sw17"]);
    assert_eq!(&ports[28..30], ["swb18", "swb17"]);
    for port in &ports {
        assert!(cell.pins.iter().any(|pin| &pin.name == port), "{} has no pin", port);
    }
    for device in &cell.netlist.devices {
        if let Device::Mos { m, .. } = device {
            assert_eq!(*m, 1);
        }
    }
    let design = cell.design.as_ref().unwrap();
    assert!(design.starts_with("* txdac8_dig bench stimulus and switch loads -- generated by eisen-loom"));
    for index in 0..SEGMENTS {
        let line = format!("XLOADP{} load_op sw{} load_cn 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 m={}", index, index, segment(index).weight);
        assert!(design.contains(&line), "{}", line);
    }
    println!("{} devices, {} ports", cell.netlist.devices.len(), ports.len());
}

// Unit 0.90 fF, gate 3.72 fF: 15 units missing 13.5 fF, 3.63 gates, so 4; 14 units 3.39, so 3; 12 units 2.90, so 3; 8 units 1.94, so 2; 16 none
#[test]
fn load_columns_by_hand() {
    assert_eq!(load_columns(1), 4);
    assert_eq!(load_columns(2), 3);
    assert_eq!(load_columns(4), 3);
    assert_eq!(load_columns(8), 2);
    assert_eq!(load_columns(16), 0);
    assert_eq!(load_columns(17), 0);
    println!("load columns 4 3 3 2 0");
}

#[test]
fn logic_cells_have_their_devices() {
    for (kind, count) in [("inv1", 2), ("inv2", 2), ("inv4", 2), ("nand2", 4), ("nor2", 4), ("tg", 2), ("dff", 28)] {
        let cell = logic::logic_cell(kind, &format!("logic_{}", kind)).unwrap();
        assert_eq!(cell.netlist.devices.len(), count, "{}", kind);
        println!("{}: {} devices, {:.2} um2", kind, count, cell.area_um2());
    }
    let inv4 = logic::logic_cell("inv4", "inv4").unwrap();
    let fingers: Vec<u32> = inv4.netlist.devices.iter().map(|device| if let Device::Mos { nf, .. } = device { *nf } else { 0 }).collect();
    assert_eq!(fingers, [4, 4]);
    assert!(logic::logic_cell("nokind", "x").is_err());
}

#[test]
fn every_logic_cell_settles_to_its_function() {
    let nand = logic::logic_cell("nand2", "nand").unwrap();
    let nor = logic::logic_cell("nor2", "nor").unwrap();
    let inv = logic::logic_cell("inv1", "inv").unwrap();
    for (a, b) in [(false, false), (false, true), (true, false), (true, true)] {
        let inputs: BTreeMap<String, bool> = [("a".to_string(), a), ("b".to_string(), b)].into();
        assert_eq!(settle(&nand, &inputs).get("y"), Some(&!(a && b)));
        assert_eq!(settle(&nor, &inputs).get("y"), Some(&!(a || b)));
        assert_eq!(settle(&inv, &inputs).get("y"), Some(&!a));
    }
    println!("inv, nand2 and nor2 truth tables");
}

fn spec(fragments: &[Fragment]) -> RowSpec {
    RowSpec { wn: logic::WN, wp: logic::WP, segments: compose(fragments), left: 0, min_width: 0 }
}

#[test]
fn rows_refuse_what_they_cannot_draw() {
    // vdd on the n strip
    let mut bad = inv("I1", "a", "y", 1);
    bad.columns[1].n = Diff::Net(VDD.into());
    let error = build_row("bad", &spec(&[bad]), &[], &["a", "y"], "test").unwrap_err().to_string();
    assert!(error.contains("vdd on the n strip"), "{}", error);

    // Segment ending uncontacted
    let mut open = nand2("G1", "a", "b", "y");
    open.columns.pop();
    open.gates.pop();
    let error = build_row("open", &spec(&[open]), &[], &["a", "y"], "test").unwrap_err().to_string();
    assert!(error.contains("contacted"), "{}", error);

    // One gate short
    let mut uneven = inv("I1", "a", "y", 2);
    uneven.gates.pop();
    let error = build_row("uneven", &RowSpec { segments: vec![uneven], ..spec(&[]) }, &[], &[], "test").unwrap_err().to_string();
    assert!(error.contains("one column more"), "{}", error);
    println!("refusals: vdd on n, open end, uneven segment");
}

#[test]
fn rails_reach_their_columns_in_li_alone() {
    // Inverter into NOR2
    let fragments = [inv("I1", "a", "x", 1), nor2("G1", "x", "b", "y")];
    let row = build_row("inv_nor", &spec(&fragments), &[], &["a", "b", "y", VDD, VSS], "test").unwrap();
    let mut nets: Vec<&str> = row.stubs.iter().map(|stub| stub.net.as_str()).collect();
    nets.sort();
    nets.dedup();
    println!("stub nets: {:?}, {} stubs", nets, row.stubs.len());
    assert_eq!(nets, ["a", "b", "x", "y"]);
    let signal_stubs: Vec<_> = row.stubs.iter().filter(|stub| stub.net != VDD && stub.net != VSS).collect();
    let shapes = |layer: tech::Layer| row.cell.shapes.iter().filter(move |shape| shape.layer == layer).map(|shape| shape.rect).collect::<Vec<_>>();
    let (mcons, vias) = (shapes(tech::MCON), shapes(tech::VIA1));
    println!("{} mcon, {} via1, {} met2", mcons.len(), vias.len(), shapes(tech::MET2).len());
    let between_rails = |cut: &&Rect| cut.y0 >= logic::RAIL && cut.y1 <= row.height - logic::RAIL;
    for cut in mcons.iter().chain(&vias).filter(between_rails) {
        assert!(signal_stubs.iter().any(|stub| stub.rect.contains(cut)), "a cut at {:?} lies on no signal stub", cut);
    }
    // Tracks for x and y
    let routed = nets.iter().filter(|net| row.stubs.iter().filter(|stub| stub.net == **net).count() >= 2).count();
    assert_eq!((routed, shapes(tech::MET2).len()), (2, 2));
}

#[test]
fn pads_of_neighbours_across_a_series_node() {
    // Gates 0.45 um apart: staggered pads clear poly.2, level ones do not
    let mut good = nand2("G1", "a", "b", "y");
    good.columns[1] = logic::Column { n: Diff::Shared("s".into()), p: Diff::Shared("s2".into()) };
    assert!(build_row("ok", &spec(&[good]), &[], &[], "test").is_ok());
    let mut crowded = nand2("G1", "a", "b", "y");
    crowded.columns[1] = logic::Column { n: Diff::Shared("s".into()), p: Diff::Shared("s2".into()) };
    crowded.gates[1].n_net = VDD.into();
    crowded.gates[1].p_net = VDD.into();
    crowded.gates[0].n_net = VDD.into();
    crowded.gates[0].p_net = VDD.into();
    let error = build_row("crowded", &spec(&[crowded]), &[], &[], "test").unwrap_err().to_string();
    assert!(error.contains("gate pads"), "{}", error);
    println!("pads: staggered pass, level pads refused");
}

#[test]
fn a_row_too_dense_to_route_fails() {
    // Ten nets over nine levels
    let mut fragments = Vec::new();
    for index in 0..5 {
        fragments.push(inv(&format!("A{}", index), &format!("n{}", index), &format!("o{}", index), 1));
    }
    for index in 0..5 {
        fragments.push(inv(&format!("B{}", index), &format!("o{}", index), &format!("n{}", index), 1));
    }
    let error = build_row("dense", &spec(&fragments), &[], &[], "test").unwrap_err().to_string();
    assert!(error.contains("no free met2 level"), "{}", error);

    // Eight such nets fit
    let mut fewer = Vec::new();
    for index in 0..4 {
        fewer.push(inv(&format!("A{}", index), &format!("n{}", index), &format!("o{}", index), 1));
    }
    for index in 0..4 {
        fewer.push(inv(&format!("B{}", index), &format!("o{}", index), &format!("n{}", index), 1));
    }
    assert!(build_row("fits", &spec(&fewer), &[], &[], "test").is_ok());
    println!("routing: 10 crossing nets refused, 8 fit");
}
