//! Resistor strings and MiM capacitors

use std::path::PathBuf;

use eisen_loom::cell::Cell;
use eisen_loom::geom::Rect;
use eisen_loom::passive::{cap_mim, res_high_po, Corner, Process, Spread};
use eisen_loom::prim::mim::{self, MimSpec};
use eisen_loom::prim::string::{self, StringSpec, Unit};
use eisen_loom::tech;

fn shapes(cell: &Cell, layer: tech::Layer) -> Vec<Rect> {
    cell.shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect()
}

fn close(value: f64, expected: f64, tolerance: f64) -> bool {
    ((value - expected) / expected).abs() <= tolerance
}

fn scratch(tag: &str) -> PathBuf {
    static CALLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let call = CALLS.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
    let path = std::env::temp_dir().join(format!("eisen-passives-{}-{}-{}", tag, std::process::id(), call));
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

/// Fixture figure by name
fn figure(text: &str, name: &str) -> f64 {
    let line = text.lines().find(|line| line.starts_with(&format!("{} = ", name))).unwrap_or_else(|| panic!("{} is not in the fixture", name));
    line.split_once(" = ").unwrap().1.trim().parse().unwrap()
}

fn brief_string() -> StringSpec {
    StringSpec::new(Unit::new(350, 1000).unwrap(), 32, 0, None).unwrap()
}

// Unit W 0.35, L 1 um by hand from the kit's files, dT = T - 30 C: weff = 0.35 - 0.001 - 0.0672 x (0.69 - 0.35) = 0.326152 um,
// heads 345.8312 x factor / (weff + 0.1558), body sheet x (1 + 0.514e-3 x dT + 0.122e-5 x dT^2) x 1.247 / weff
// tt, 27 C: sheet 325, factor 1; heads 717.5636, body 1240.6930, unit 1958.2566 ohm
// ss, res high, 125 C: sheet 370, factor 1.125, weff + 5.5e-9 x 2e6 + 1.1e-8 = 0.337152; heads 789.2454, body 1450.3838, unit 2239.6292 ohm
// ff, res low, -40 C: sheet 277, factor 0.875, weff - 0.011 - 1.1e-8 = 0.315152; heads 642.5332, body 1063.1560, unit 1705.6893 ohm
const UNIT_TT_OHM: f64 = 1958.2566;
const UNIT_SS_HOT_OHM: f64 = 2239.6292;
const UNIT_FF_COLD_OHM: f64 = 1705.6893;

#[test]
fn the_unit_matches_the_hand_calculation_at_three_corners() {
    let unit = Unit::new(350, 1000).unwrap();
    let ss_hot = Corner { process: Process::Ss, res: Spread::High, cap: Spread::High, temp_c: 125.0 };
    let ff_cold = Corner { process: Process::Ff, res: Spread::Low, cap: Spread::Low, temp_c: -40.0 };
    for (corner, expected, name) in [(Corner::TYPICAL, UNIT_TT_OHM, "tt"), (ss_hot, UNIT_SS_HOT_OHM, "ss_hot"), (ff_cold, UNIT_FF_COLD_OHM, "ff_cold")] {
        let ohms = unit.ohms(&corner);
        println!("unit at {}: {:.4} ohm, by hand {:.4}", name, ohms, expected);
        assert!(close(ohms, expected, 1e-6), "{}: {} against {}", name, ohms, expected);
    }
    assert!(close(res_high_po::head_ohm(0.35, &Corner::TYPICAL), 717.5636, 1e-6));
}

// Benches against compiler figures
#[test]
fn the_spice_expression_matches_ohms_at_three_corners() {
    let ss_hot = Corner { process: Process::Ss, res: Spread::High, cap: Spread::High, temp_c: 125.0 };
    let ff_cold = Corner { process: Process::Ff, res: Spread::Low, cap: Spread::Low, temp_c: -40.0 };
    for (w_um, l_um) in [(0.35, 1.0), (0.69, 5.73)] {
        for (corner, name) in [(Corner::TYPICAL, "tt"), (ss_hot, "ss_hot"), (ff_cold, "ff_cold")] {
            let deck = format!(
                "* spice_ohms at {}\n.param sw_polycd = {:e}\n.param sw_poly_head_res = {}\n.param sw_sky130_fd_pr__res_high_po_rs = {}\n\
                 .func unit_ohm(t) {{{}}}\nI1 0 r 1\nR1 r 0 {{unit_ohm({})}}\n.control\nop\nprint v(r)\n.endc\n.end\n",
                name,
                corner.process.polycd_m(),
                res_high_po::head_factor(corner.res),
                res_high_po::sheet_ohm(corner.res),
                res_high_po::spice_ohms(w_um, l_um),
                corner.temp_c
            );
            let spice = run_deck("spice_ohms", &deck, &["v(r)"])["v(r)"];
            let ohms = res_high_po::ohms(w_um, l_um, &corner);
            println!("W {} L {} at {}: ngspice {:.3} ohm, ohms {:.3}", w_um, l_um, name, spice, ohms);
            assert!(close(spice, ohms, 2e-6), "{}: {} against {}", name, spice, ohms);
        }
    }
}

#[test]
fn tap_voltages_match_the_hand_calculation_at_tt() {
    // Extracted string_dc at tt
    let text = include_str!("fixtures/string_dc_tt.txt");
    for (name, taps) in [("v_t1_mv", 1.0), ("v_t16_mv", 16.0), ("v_t31_mv", 31.0)] {
        let expected = taps * UNIT_TT_OHM * 1e-6 * 1e3;
        let measured = figure(text, name);
        println!("{}: {:.5} mV, by hand {:.5}", name, measured, expected);
        assert!(close(measured, expected, 1e-3), "{}: {} against {}", name, measured, expected);
    }
    assert!(close(figure(text, "r_design_kohm"), 31.0 * UNIT_TT_OHM / 1e3, 1e-6));
    assert!(close(brief_string().total_ohms(&Corner::TYPICAL), 31.0 * UNIT_TT_OHM, 1e-6));
}

#[test]
fn string_nodes_ports_and_counts() {
    let spec = brief_string();
    assert_eq!((spec.units(), spec.rows(), spec.columns), (31, 1, 31));
    assert_eq!(spec.ports().first().unwrap(), "t31");
    assert_eq!(spec.ports()[31..], ["t0", "vss"]);
    let base = StringSpec::new(Unit::new(350, 1000).unwrap(), 32, 234, None).unwrap();
    assert_eq!((base.units(), base.rows()), (265, 9));
    assert_eq!((base.node(0), base.node(1), base.node(233), base.node(234), base.node(250), base.node(265)), ("bot".into(), "n1".into(), "n233".into(), "t0".into(), "t16".into(), "t31".into()));
    assert_eq!(base.ports()[31..], ["t0", "bot", "vss"]);
    assert_eq!(StringSpec::default_columns(32), 31);
    assert_eq!(StringSpec::default_columns(33), 33);
    assert_eq!(StringSpec::default_columns(2), 1);
}

#[test]
fn every_unit_is_drawn_alike() {
    let spec = StringSpec::new(Unit::new(350, 1000).unwrap(), 32, 234, None).unwrap();
    let cell = string::string("gtrim", &spec, "test").unwrap();
    let bodies = shapes(&cell, tech::POLYRES);
    let slots = spec.rows() * (spec.columns + 2);
    println!("{} bodies in {} slots", bodies.len(), slots);
    assert_eq!(bodies.len() as u32, slots);
    assert!(bodies.iter().all(|body| (body.width(), body.height()) == (350, 1000)));
    assert_eq!(cell.netlist.devices.len() as u32, slots);
    let pins: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
    for port in spec.ports() {
        assert_eq!(pins.iter().filter(|pin| **pin == port).count(), 1, "{}", port);
    }
}

#[test]
fn string_values_are_refused_past_each_limit() {
    let unit = Unit::new(350, 1000).unwrap();
    assert!(StringSpec::new(unit, 2, 0, None).is_ok());
    assert!(StringSpec::new(unit, 64, 1000, None).is_ok());
    assert!(StringSpec::new(unit, 1, 0, None).is_err());
    assert!(StringSpec::new(unit, 65, 0, None).is_err());
    assert!(StringSpec::new(unit, 32, 1001, None).is_err());
    assert!(StringSpec::new(unit, 32, 0, Some(4)).is_err());
    assert!(StringSpec::new(unit, 32, 0, Some(257)).is_err());
    assert!(Unit::new(690, 510).is_ok());
    assert!(Unit::new(690, 505).is_err());
    assert!(Unit::new(350, 100_005).is_err());
    assert!(Unit::new(500, 1000).is_err());
    assert!(Unit::new(1410, 1000).is_err());
}

// 2 pF: 2 plates as one of 30 um gives 2e-15 x 30.15^2 = 1.818 pF; side sqrt(2e-12 / 2 / 2e-15) - 0.15 = 22.2107 um, drawn 22.21
// tt 2 x 2e-15 x 22.36^2 = 1.99988 pF, cap high 2 x 2.23e-15 x 22.455^2 = 2.24885 pF, cap low 2 x 1.78e-15 x 22.265^2 = 1.76480 pF
#[test]
fn the_mim_matches_the_formula_by_hand() {
    let spec = MimSpec::for_farads(2e-12).unwrap();
    assert_eq!((spec.units, spec.side_nm, spec.columns), (2, 22_210, 2));
    for (cap, expected) in [(Spread::Typical, 1.99988e-12), (Spread::High, 2.24885e-12), (Spread::Low, 1.76480e-12)] {
        let farads = spec.farads(cap);
        println!("2 pF at {:?}: {:.5e} F, by hand {:.5e}", cap, farads, expected);
        assert!(close(farads, expected, 1e-5), "{:?}: {} against {}", cap, farads, expected);
    }
    assert!(close(cap_mim::farads(30.0, 30.0, Spread::Typical), 1.818045e-12, 1e-6));
    let text = include_str!("fixtures/mim_ac_tt.txt");
    assert!(close(figure(text, "c_design_pf"), 1.99988, 1e-4));
}

#[test]
fn mim_sizes_and_limits() {
    let largest = cap_mim::farads(30.0, 30.0, Spread::Typical);
    assert_eq!(MimSpec::for_farads(largest * 0.999).unwrap().units, 1);
    assert_eq!(MimSpec::for_farads(largest * 1.001).unwrap().units, 2);
    let smallest = MimSpec::for_farads(mim::MIN_F).unwrap();
    assert_eq!((smallest.units, smallest.side_nm), (1, 4850));
    assert_eq!(MimSpec::for_farads(mim::MAX_F).unwrap().units, 12);
    assert!(MimSpec::for_farads(mim::MIN_F * 0.99).is_err());
    assert!(MimSpec::for_farads(mim::MAX_F * 1.01).is_err());
    for farads in [mim::MIN_F, 1e-12, 2e-12, 7e-12, mim::MAX_F] {
        let spec = MimSpec::for_farads(farads).unwrap();
        let cell = mim::mim("mim", &spec, "test").unwrap();
        let plates = shapes(&cell, tech::CAPM);
        assert_eq!(plates.len() as u32, spec.units);
        assert!(plates.iter().all(|plate| plate.width() == spec.side_nm && plate.height() == spec.side_nm));
        assert!(close(spec.farads(Spread::Typical), farads, 2e-3), "{} F drawn as {}", farads, spec.farads(Spread::Typical));
        println!("{:.2e} F: {} plates of {} nm", farads, spec.units, spec.side_nm);
    }
}

#[test]
fn netlists_put_the_top_plate_first_and_repeat_devices() {
    let spec = MimSpec::for_farads(2e-12).unwrap();
    let cell = mim::mim("mim", &spec, "test").unwrap();
    let text = cell.netlist.to_spice("test").unwrap();
    let lines: Vec<&str> = text.lines().filter(|line| line.starts_with('X')).collect();
    assert_eq!(lines, ["XC0 top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21", "XC1 top bot sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21"]);
    assert!(!text.contains(" m="));
    assert_eq!(body(&text), body(include_str!("fixtures/mim.spice")));
}

fn body(text: &str) -> Vec<String> {
    text.lines().filter(|line| !line.starts_with('*')).map(|line| line.to_string()).collect()
}

#[test]
fn the_brief_command_writes_the_committed_case() {
    let out = scratch("gtrim");
    let status = std::process::Command::new(env!("CARGO_BIN_EXE_eisen-loom"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["prim", "string", "--dev", "res_high_po", "--taps", "32", "--out"])
        .arg(&out)
        .output()
        .unwrap();
    assert!(status.status.success(), "{}", String::from_utf8_lossy(&status.stderr));
    let case = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/gtrim");
    for file in ["string32.spice", "string32.lef", "string32.design.spice"] {
        println!("case file {}", file);
        let written = std::fs::read_to_string(out.join(file)).unwrap();
        let committed = std::fs::read_to_string(case.join(file)).unwrap_or_else(|_| panic!("tests/cases/gtrim/{} is missing; run make cases", file));
        assert_eq!(written, committed, "{} differs from the committed case; run make cases", file);
    }
    std::fs::remove_dir_all(&out).unwrap();
}

// Benches on ideal stand-ins

/// Deck with stand-in design
fn stand_in(deck: &str, design: &str, cells: &str) -> String {
    let text = std::fs::read_to_string(PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("benches").join(deck)).unwrap();
    let mut out = String::new();
    for line in text.lines() {
        if line.starts_with(".include $ROOT/") {
            out.push_str(design);
            out.push_str(cells);
        } else {
            out.push_str(line);
            out.push('\n');
        }
    }
    assert_ne!(out, text, "{} has no design include", deck);
    out
}

/// String of ideal resistors
fn ideal_string(name: &str, ohms: &[f64], base: Option<f64>) -> String {
    let mut ports: Vec<String> = (0..=ohms.len()).rev().map(|tap| format!("t{}", tap)).collect();
    let mut text = String::new();
    if let Some(base) = base {
        ports.push("bot".into());
        text.push_str(&format!("RB bot t0 {}\n", base));
    }
    ports.push("vss".into());
    for (index, value) in ohms.iter().enumerate() {
        text.push_str(&format!("R{} t{} t{} {}\n", index, index, index + 1, value));
    }
    format!(".subckt {} {}\n{}.ends\n", name, ports.join(" "), text)
}

fn run_deck(tag: &str, deck: &str, names: &[&str]) -> std::collections::BTreeMap<String, f64> {
    let dir = scratch(tag);
    std::fs::write(dir.join("deck.sp"), deck).unwrap();
    let values = eisen_loom::ngspice::run(&dir, "deck.sp", names).unwrap();
    std::fs::remove_dir_all(&dir).unwrap();
    values
}

const DESIGN_1K: &str = ".param design_units = 31\n.func design_unit_ohm(t) {1000}\n";

#[test]
fn string_dc_picks_the_least_step_in_either_place() {
    let names = ["step_min_rel", "step_max_rel", "r_total_kohm", "r_err_pct"];
    let mut cases: Vec<(&str, Vec<f64>)> = vec![("equal", vec![1000.0; 31])];
    let mut first = vec![1000.0; 31];
    first[0] = 490.0;
    let mut last = vec![1000.0; 31];
    last[30] = 490.0;
    let mut high = vec![1000.0; 31];
    high[15] = 2000.0;
    cases.extend([("small first", first), ("small last", last), ("large middle", high)]);
    for (label, ohms) in cases {
        let deck = stand_in("string_dc.sp", DESIGN_1K, &ideal_string("string32", &ohms, None));
        let values = run_deck("string", &deck, &names);
        let total: f64 = ohms.iter().sum();
        let mean = total / 31.0;
        let least = ohms.iter().cloned().fold(f64::MAX, f64::min) / mean;
        let most = ohms.iter().cloned().fold(f64::MIN, f64::max) / mean;
        println!("{}: {:?}", label, values);
        assert!(close(values["step_min_rel"], least, 1e-5), "{}", label);
        assert!(close(values["step_max_rel"], most, 1e-5), "{}", label);
        assert!(close(values["r_total_kohm"], total / 1e3, 1e-5), "{}", label);
        assert!((values["r_err_pct"] - 100.0 * (total / 31_000.0 - 1.0)).abs() < 1e-4, "{}", label);
    }
}

#[test]
fn gtrim_dc_gives_the_gain_of_each_end() {
    let names = ["step_min_rel", "step_max_pct", "gain_0", "gain_31", "r_err_pct"];
    let design = ".param design_units = 265\n.func design_unit_ohm(t) {1000}\n";
    let mut ohms = vec![1000.0; 31];
    ohms[0] = 400.0;
    let deck = stand_in("gtrim_dc.sp", design, &ideal_string("string32_base234", &ohms, Some(234_000.0)));
    let values = run_deck("gtrim", &deck, &names);
    println!("{:?}", values);
    let t16 = 234_000.0 + 15_400.0;
    assert!(close(values["gain_0"], 234_000.0 / t16, 1e-5));
    assert!(close(values["gain_31"], (234_000.0 + 30_400.0) / t16, 1e-5));
    assert!(close(values["step_min_rel"], 400.0 / (30_400.0 / 31.0), 1e-5));
    assert!(close(values["step_max_pct"], 100.0 * 1000.0 / t16, 1e-5));
    assert!((values["r_err_pct"] - 100.0 * (264_400.0 / 265_000.0 - 1.0)).abs() < 1e-4);
}

#[test]
fn mim_ac_reads_capacitance_not_twice_or_half_of_it() {
    let names = ["c_pf", "c_design_pf", "c_err_pct"];
    for (drawn, designed) in [(2e-12, 2.1e-12), (2.1e-12, 2e-12)] {
        let design = format!(".param design_c = {:e}\n", designed);
        let cells = format!(".subckt mim top bot\nC1 top bot {:e}\n.ends\n", drawn);
        let values = run_deck("mim", &stand_in("mim_ac.sp", &design, &cells), &names);
        println!("{:e} drawn, {:e} designed: {:?}", drawn, designed, values);
        assert!(close(values["c_pf"], drawn * 1e12, 1e-5));
        assert!(close(values["c_design_pf"], designed * 1e12, 1e-5));
        assert!((values["c_err_pct"] - 100.0 * (drawn / designed - 1.0)).abs() < 1e-4);
    }
}

#[test]
fn a_bench_without_its_design_values_fails() {
    for (deck, cells) in [("string_dc.sp", ideal_string("string32", &[1000.0; 31], None)), ("mim_ac.sp", ".subckt mim top bot\nC1 top bot 2e-12\n.ends\n".to_string())] {
        println!("{} without design values", deck);
        let dir = scratch("nodesign");
        std::fs::write(dir.join("deck.sp"), stand_in(deck, "", &cells)).unwrap();
        let names: &[&str] = if deck == "mim_ac.sp" { &["c_err_pct"] } else { &["r_err_pct"] };
        assert!(eisen_loom::ngspice::run(&dir, "deck.sp", names).is_err(), "{} ran without its design values", deck);
        std::fs::remove_dir_all(&dir).unwrap();
    }
}

// Met4 rectangles of a section
fn lef_met4(lef: &str, section: &str) -> Vec<(f64, f64, f64, f64)> {
    let mut found = Vec::new();
    let (mut inside, mut met4) = (false, false);
    for line in lef.lines().map(str::trim) {
        if line.starts_with("PIN ") || line == "OBS" {
            inside = line == section;
        }
        if line.starts_with("LAYER ") {
            met4 = line.starts_with("LAYER met4 ");
        }
        if let (true, true, Some(numbers)) = (inside, met4, line.strip_prefix("RECT ")) {
            let values: Vec<f64> = numbers.trim_end_matches(';').split_whitespace().map(|word| word.parse().unwrap()).collect();
            found.push((values[0], values[1], values[2], values[3]));
        }
    }
    found
}

#[test]
fn mim_lef_closes_met4_over_every_plate_but_the_top_pin() {
    for farads in [50e-15, 2e-12, 20e-12] {
        println!("mim of {:e} F", farads);
        let spec = MimSpec::for_farads(farads).unwrap();
        let cell = mim::mim("mim", &spec, "test").unwrap();
        let lef = eisen_loom::lef::to_string(&cell).unwrap();
        let blocked = lef_met4(&lef, "OBS");
        let pin = lef_met4(&lef, "PIN top");
        assert!(!blocked.is_empty() && !pin.is_empty(), "no met4 in the LEF");
        let covered = |x: f64, y: f64| blocked.iter().chain(&pin).any(|r| r.0 <= x && x <= r.2 && r.1 <= y && y <= r.3);
        let plates: Vec<&Rect> = cell.shapes.iter().filter(|shape| shape.layer == tech::CAPM).map(|shape| &shape.rect).collect();
        for plate in plates {
            for step_x in 0..=20 {
                for step_y in 0..=20 {
                    let x = (plate.x0 + (plate.x1 - plate.x0) * step_x / 20) as f64 / 1000.0;
                    let y = (plate.y0 + (plate.y1 - plate.y0) * step_y / 20) as f64 / 1000.0;
                    assert!(covered(x, y), "{:e} F: met4 open at {} {} over a plate", farads, x, y);
                }
            }
        }
        let in_pin = |r: &(f64, f64, f64, f64)| pin.iter().any(|p| r.0 < p.2 && p.0 < r.2 && r.1 < p.3 && p.1 < r.3);
        assert!(!blocked.iter().any(in_pin), "{:e} F: an obstruction overlaps the top pin", farads);
    }
}
