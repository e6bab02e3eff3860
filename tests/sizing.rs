//! Pelgrom sizing

use eisen_loom::sizing::{self, Bounds, Fit, Measured};

const HEADER: &str = "w_um\tl_um\tvgs_v\tvds_v\tsamples\tmean_ua\tsigma_ua\tsigma_rel_pct\n";

fn row(w: f64, l: f64, relative: f64) -> String {
    format!("{}\t{}\t0.7\t0.3\t250\t4\t{}\t{}\n", w, l, relative * 4.0 / 100.0, relative)
}

/// Points exactly on sigma = a / sqrt(WL)
fn exact(a: f64, sizes: &[(f64, f64)]) -> String {
    let mut text = String::from("# synthetic\n") + HEADER;
    for (w, l) in sizes {
        text += &row(*w, *l, a / (w * l).sqrt());
    }
    text
}

const SIZES: [(f64, f64); 4] = [(2.0, 4.0), (4.0, 4.0), (5.5, 4.0), (4.0, 8.0)];

#[test]
fn fit_averages_each_ratio_and_interpolates_by_hand() {
    // Ratio 0.5: A = 2.7 (2 x 4) and 2.9 (4 x 8), mean 2.8; ratio 1: A = 3.8 (4 x 4 and 6 x 6)
    let mut text = String::from("# synthetic\n") + HEADER;
    text += &row(2.0, 4.0, 2.7 / 8f64.sqrt());
    text += &row(4.0, 8.0, 2.9 / 32f64.sqrt());
    text += &row(4.0, 4.0, 3.8 / 4.0);
    text += &row(6.0, 6.0, 3.8 / 6.0);
    let fit = sizing::fit(&sizing::parse_fixture(&text, "t").unwrap()).unwrap();
    assert_eq!(fit.by_ratio.len(), 2);
    assert!((fit.by_ratio[0].1 - 2.8).abs() < 1e-4 && (fit.by_ratio[1].1 - 3.8).abs() < 1e-4);
    // A(0.75) = 2.8 + 0.5 * (3.8 - 2.8) = 3.3; sigma of 3 x 4 = 3.3 / sqrt(12) = 0.952628
    assert!((fit.a_at(0.75).unwrap() - 3.3).abs() < 1e-4);
    assert!((fit.sigma_pct(3.0, 4.0).unwrap() - 0.952628).abs() < 1e-4);
    // Unknown outside measured ratios
    assert!(fit.a_at(0.49).is_none() && fit.a_at(1.01).is_none());
    // 2 x 4 is 2.7/2.8 - 1 = -3.57 % off, 4 x 8 +3.57 %: worst 3.57 %
    assert!((fit.worst_residual - 0.1 / 2.8).abs() < 1e-4, "{}", fit.worst_residual);
}

#[test]
fn ratio_table_and_range_are_the_same_in_either_row_order() {
    let a = sizing::parse_fixture(&exact(3.3, &SIZES), "t").unwrap();
    let mut b = a.clone();
    b.reverse();
    let (fit_a, fit_b) = (sizing::fit(&a).unwrap(), sizing::fit(&b).unwrap());
    assert_eq!(fit_a.by_ratio, fit_b.by_ratio);
    for fit in [fit_a, fit_b] {
        assert_eq!(fit.ratio_min, 0.5);
        assert_eq!(fit.ratio_max, 1.375);
        assert!(fit.by_ratio.windows(2).all(|w| w[0].0 < w[1].0));
    }
}

/// Flat A of 3.3 %*um
fn flat33() -> Fit {
    Fit { by_ratio: vec![(0.5, 3.3), (1.5, 3.3)], ratio_min: 0.5, ratio_max: 1.5, worst_residual: 0.0 }
}

#[test]
fn least_area_wins_and_equal_areas_go_to_the_least_l() {
    // 0.7 % needs W L >= (3.3/0.7)^2 = 22.2245 um2. On a 10 nm W step the least areas per L are
    // 4: 5.56 (22.24), 4.5: 4.94 (22.23), 5: 4.45 (22.25), 6.5: 3.42 (22.23), the others larger (from
    // 7 um the W/L floor of 0.5 sets W). 4.5 and 6.5 tie at 22.23, and the least L is taken.
    let unit = sizing::size_unit(&flat33(), 0.7, &sizing::UNIT_BOUNDS).unwrap();
    assert_eq!((unit.w_nm, unit.l_nm), (4940, 4500));
    assert!(unit.predicted_pct <= 0.7 && unit.predicted_pct > 0.6999);
    // A rising with W/L favours the narrow shape, and no smaller area meets the target
    let fit = Fit { by_ratio: vec![(0.5, 2.8), (1.0, 3.8)], ratio_min: 0.5, ratio_max: 1.0, worst_residual: 0.0 };
    let unit = sizing::size_unit(&fit, 0.7, &sizing::UNIT_BOUNDS).unwrap();
    let area = unit.w_nm * unit.l_nm;
    for l in (4000..=8000).step_by(500) {
        for w in (10..=8000).step_by(10) {
            if let Some(sigma) = fit.sigma_pct(w as f64 / 1000.0, l as f64 / 1000.0) {
                if sigma <= 0.7 {
                    assert!(w * l >= area, "{} x {} is smaller than the chosen {:?}", w, l, unit);
                }
            }
        }
    }
    assert!(unit.w_nm as f64 / unit.l_nm as f64 <= 0.6, "{:?}", unit);
}

#[test]
fn a_target_just_past_reach_fails_and_just_inside_passes() {
    // Largest area W = L = 8 um (ratio 1), sigma 3.3/8
    let b = sizing::UNIT_BOUNDS;
    let edge = 3.3 / 8.0;
    assert!(sizing::size_unit(&flat33(), edge * 1.001, &b).is_ok());
    let error = sizing::size_unit(&flat33(), edge * 0.999, &b).unwrap_err();
    assert!(error.to_string().contains("no L from 4 to 8 um"), "{}", error);
    // L at most 4 um: W at most 6 um (ratio 1.5), W L = 24, sigma 3.3/sqrt(24)
    let b4 = Bounds { l_max_nm: 4000, ..b };
    let edge4 = 3.3 / 24f64.sqrt();
    assert!(sizing::size_unit(&flat33(), edge4 * 1.001, &b4).is_ok());
    assert!(sizing::size_unit(&flat33(), edge4 * 0.999, &b4).is_err());
    // Zero or NaN target
    assert!(sizing::size_unit(&flat33(), 0.0, &b).is_err());
    assert!(sizing::size_unit(&flat33(), f64::NAN, &b).is_err());
}

#[test]
fn the_committed_fixture_sizes_a_long_unit_under_the_target() {
    let points = sizing::load_fixture(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/sizing/nfet_01v8_mismatch.tsv"))).unwrap();
    let fit = sizing::fit(&points).unwrap();
    let unit = sizing::size_unit(&fit, 0.7, &sizing::UNIT_BOUNDS).unwrap();
    assert!(unit.l_nm >= 4000, "L of at least 4 um");
    assert!(unit.predicted_pct <= 0.7);
    // Each size within 10 % of its ratio's mean A
    assert!(fit.worst_residual < 0.10, "{}", fit.worst_residual);
}

#[test]
fn replica_adds_in_quadrature() {
    // 0.7 % * sqrt(1 + 1/16) = 0.7 * 1.030776 = 0.721543 %
    assert!((sizing::with_replica(0.7, 16).unwrap() - 0.721543).abs() < 1e-6);
    // One unit: sqrt(2)
    assert!((sizing::with_replica(0.7, 1).unwrap() - 0.989949).abs() < 1e-6);
    assert!(sizing::with_replica(0.7, 0).is_err());
    assert!(sizing::with_replica(0.7, sizing::MAX_REPLICA).is_ok());
    assert!(sizing::with_replica(0.7, sizing::MAX_REPLICA + 1).is_err());
}

#[test]
fn compare_passes_inside_twenty_percent_and_fails_just_past_either_side() {
    assert!(sizing::compare(0.7, 0.7 * 1.199, 0.2).is_ok());
    assert!(sizing::compare(0.7, 0.7 * 0.801, 0.2).is_ok());
    assert!(sizing::compare(0.7, 0.7 * 1.201, 0.2).is_err());
    assert!(sizing::compare(0.7, 0.7 * 0.799, 0.2).is_err());
    assert!(sizing::compare(0.7, 0.0, 0.2).is_err());
    assert!(sizing::compare(0.7, f64::NAN, 0.2).is_err());
    // Tolerance range
    for tolerance in [f64::NAN, 0.0, -1.0, 1.001, f64::INFINITY] {
        assert!(sizing::compare(0.7, 0.7, tolerance).is_err(), "tolerance {} was taken", tolerance);
    }
    assert!(sizing::compare(0.7, 1.4, 1.0).is_ok());
    // No command-line flag named
    let message = sizing::compare(0.7, 0.7, f64::NAN).unwrap_err().to_string();
    assert!(!message.contains("--"), "{}", message);
    let message = sizing::size_unit(&flat33(), 0.0, &sizing::UNIT_BOUNDS).unwrap_err().to_string();
    assert!(!message.contains("--"), "{}", message);
}

#[test]
fn garbled_or_missing_fixtures_fail() {
    let good = exact(3.3, &SIZES);
    let cases: Vec<(&str, String)> = vec![
        ("no header", good.replace(HEADER, "")),
        ("wrong header", good.replace("sigma_rel_pct", "sigma_pct")),
        ("a word", good.replacen("\t250\t", "\tmany\t", 1)),
        ("too few samples", good.replacen("\t250\t", "\t199\t", 1)),
        ("fractional samples", good.replacen("\t250\t", "\t250.5\t", 1)),
        ("a missing field", good.replacen("\t0.3\t", "\t", 1)),
        ("a negative sigma", good.replacen("\t0.7\t0.3", "\t-0.7\t0.3", 1)),
        ("three sizes", {
            let mut l: Vec<&str> = good.lines().collect();
            l.pop();
            l.join("\n") + "\n"
        }),
        ("an empty line", good.clone() + "\n"),
        ("sigma disagreeing with sigma/mean", good.replacen("\t4\t0.0", "\t5\t0.0", 1)),
        ("a huge width", good.replacen("2\t4\t", "1e300\t4\t", 1)),
        ("a width just past 100 um", good.replacen("2\t4\t", "100.001\t4\t", 1)),
        ("an infinite length", good.replacen("2\t4\t", "2\tinf\t", 1)),
        ("a gate voltage past 5 V", good.replacen("\t0.7\t0.3", "\t5.01\t0.3", 1)),
        ("a sigma of 100 %", good.replacen("\t0.7\t0.3\t250\t4\t", "\t0.7\t0.3\t250\t0.04\t", 1)),
    ];
    for (what, text) in cases {
        assert!(sizing::parse_fixture(&text, "t").is_err(), "{} was accepted", what);
    }
    assert!(sizing::parse_fixture(&good, "t").is_ok());
    assert!(sizing::parse_fixture(&good.replacen("2\t4\t", "100\t4\t", 1).replacen("\t0.7\t0.3", "\t5\t0.3", 1), "t").is_ok(), "values at the ends of their ranges");
    let missing = std::path::Path::new("no/such/fixture.tsv");
    let error = sizing::load_fixture(missing).unwrap_err();
    assert!(error.to_string().contains("no/such/fixture.tsv"));
    // Three points fail the fit
    let points: Vec<Measured> = sizing::parse_fixture(&good, "t").unwrap().into_iter().take(3).collect();
    assert!(sizing::fit(&points).is_err());
}

fn write_scratch(tag: &str, extension: &str, text: &str) -> std::path::PathBuf {
    let path = std::env::temp_dir().join(format!("eisen-sigma-{}-{}.{}", tag.replace(' ', "_"), std::process::id(), extension));
    std::fs::write(&path, text).unwrap();
    path
}

#[test]
fn reads_sigma_from_report_json_and_sim_text() {
    let json = write_scratch("ok", "json", r#"{"figures": {"spec.iu_sigma": 0.0068, "spec.iu_mean": 4.0}}"#);
    assert!((sizing::read_sigma_pct(&json, "iu_sigma").unwrap() - 0.68).abs() < 1e-12);
    let text = write_scratch("ok", "txt", "isrc_dc tt: iu_ua=4.0\nrow iu_mean, met: 4.0 uA\nrow iu_sigma, met: 0.002325208 (at most 0.01) at tt, sigma/mean of 5 samples\n");
    assert!((sizing::read_sigma_pct(&text, "iu_sigma").unwrap() - 0.2325208).abs() < 1e-12);
    // Reads a missed row too: the figure counts, not the verdict
    let text = write_scratch("missed", "txt", "row iu_sigma, missed: 0.0123 (at most 0.01)\n");
    assert!((sizing::read_sigma_pct(&text, "iu_sigma").unwrap() - 1.23).abs() < 1e-12);
}

#[test]
fn missing_or_garbled_sigma_sources_fail() {
    let cases = [
        ("nofig", "json", r#"{"figures": {"spec.iu_mean": 4.0}}"#),
        ("notjson", "json", "figures: none"),
        ("string", "json", r#"{"figures": {"spec.iu_sigma": "0.0068"}}"#),
        ("zero", "json", r#"{"figures": {"spec.iu_sigma": 0.0}}"#),
        ("norow", "txt", "row iu_mean, met: 4.0\n"),
        ("tworows", "txt", "row iu_sigma, met: 0.006\nrow iu_sigma, met: 0.007\n"),
        ("word", "txt", "row iu_sigma, met: none\n"),
        ("negative", "txt", "row iu_sigma, met: -0.006\n"),
        ("twice", "json", r#"{"figures": {"spec.iu_sigma": 0.5, "spec.iu_sigma": 0.0068}}"#),
        ("twice the other way", "json", r#"{"figures": {"spec.iu_sigma": 0.0068, "spec.iu_sigma": 0.5}}"#),
        ("a section twice", "json", r#"{"figures": {"spec.iu_sigma": 0.0068}, "figures": {"spec.iu_sigma": 0.0068}}"#),
    ];
    for (tag, extension, text) in cases {
        let path = write_scratch(tag, extension, text);
        assert!(sizing::read_sigma_pct(&path, "iu_sigma").is_err(), "{} was accepted", tag);
    }
    assert!(sizing::read_sigma_pct(std::path::Path::new("no/such/report.json"), "iu_sigma").is_err());
}

const OFFSET: &str = "# test\nw_um\tl_um\tid_ua\tvsg_nom_v\tsamples\tmean_vsg_v\tsigma_vsg_mv\tsigma_pair_mv\n\
4\t1\t5\t1.17\t250\t1.17\t3\t4.242641\n\
8\t2\t5\t1.2\t250\t1.2\t1.5\t2.121320\n\
16\t1\t5\t1.08\t250\t1.08\t1.5\t2.121320\n\
32\t2\t5\t1.1\t250\t1.1\t0.75\t1.060660\n";

#[test]
fn pair_offset_by_hand() {
    // A = sqrt(2) * 3 mV * sqrt(4 um2) = 8.485 at W/L 4 and sqrt(2) * 1.5 * sqrt(16) = 8.485 at 16
    let fit = sizing::fit_offset(&sizing::parse_offset_fixture(OFFSET, "t").unwrap()).unwrap();
    let sigma = sizing::pair_offset_mv(&fit, 32.0, 2.0).unwrap();
    assert!((sigma - 8.485281 / 8.0).abs() < 1e-5, "{}", sigma);
    assert!(sizing::pair_offset_mv(&fit, 64.0, 2.0).is_err());
    assert!(sizing::pair_offset_mv(&fit, 3.9, 1.0).is_err());
}

#[test]
fn garbled_offset_fixtures_fail() {
    for (bad, says) in [
        (OFFSET.replace("4.242641", "4.3"), "sqrt(2)"),
        (OFFSET.replace("\t250\t1.2\t", "\t199\t1.2\t"), "at least 200"),
        (OFFSET.replace("sigma_pair_mv", "sigma_mv"), "header"),
        (OFFSET.replace("1.5\t2.121320\n16", "x\t2.121320\n16"), "not a number"),
        (OFFSET.replacen("4\t1\t5", "4\t1", 1), "fields"),
        (OFFSET.lines().take(5).collect::<Vec<_>>().join("\n"), "sizes"),
        (OFFSET.replace("32\t2\t5", "\n32\t2\t5"), "empty line"),
    ] {
        let error = sizing::parse_offset_fixture(&bad, "t").unwrap_err().to_string();
        assert!(error.contains(says), "{} not in {}", says, error);
    }
    assert!(sizing::load_offset_fixture(std::path::Path::new("no/such/offset.tsv")).is_err());
}

#[test]
fn mirror_ratio_by_hand_in_both_orders() {
    // Flat A of 3.3 %*um: a unit of 6 x 12 um is 3.3 / sqrt(72), the ratio sqrt(1 + 1/4) of it
    let fit = flat33();
    let expected = 3.3 / 72f64.sqrt() * 1.25f64.sqrt();
    let one_four = sizing::mirror_ratio_pct(&fit, 6.0, 12.0, 1, 4).unwrap();
    let four_one = sizing::mirror_ratio_pct(&fit, 6.0, 12.0, 4, 1).unwrap();
    assert!((one_four - expected).abs() < 1e-9 && (four_one - expected).abs() < 1e-9, "{} {} {}", one_four, four_one, expected);
    let two_two = sizing::mirror_ratio_pct(&fit, 6.0, 12.0, 2, 2).unwrap();
    assert!(two_two < one_four);
    assert!(sizing::mirror_ratio_pct(&fit, 6.0, 12.0, 0, 4).is_err());
    assert!(sizing::mirror_ratio_pct(&fit, 60.0, 1.0, 1, 4).is_err());
}
