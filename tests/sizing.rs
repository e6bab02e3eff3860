//! Pelgrom sizing: the fit against a hand calculation, cases just past each limit, the least and
//! greatest picks in both orders, and missing or garbled fixtures.

use eisen_loom::sizing::{self, Bounds, Fit, Measured};

const HEADER: &str = "w_um\tl_um\tvgs_v\tvds_v\tsamples\tmean_ua\tsigma_ua\tsigma_rel_pct\n";

fn row(w: f64, l: f64, rel: f64) -> String {
    format!("{}\t{}\t0.7\t0.3\t250\t4\t{}\t{}\n", w, l, rel * 4.0 / 100.0, rel)
}

/// Points exactly on sigma = a / sqrt(WL).
fn exact(a: f64, sizes: &[(f64, f64)]) -> String {
    let mut s = String::from("# synthetic\n") + HEADER;
    for (w, l) in sizes {
        s += &row(*w, *l, a / (w * l).sqrt());
    }
    s
}

const SIZES: [(f64, f64); 4] = [(2.0, 4.0), (4.0, 4.0), (5.5, 4.0), (4.0, 8.0)];

#[test]
fn fit_averages_each_ratio_and_interpolates_by_hand() {
    // Ratio 0.5: A = 2.7 (2 x 4) and 2.9 (4 x 8), mean 2.8; ratio 1: A = 3.8 (4 x 4 and 6 x 6).
    let mut s = String::from("# synthetic\n") + HEADER;
    s += &row(2.0, 4.0, 2.7 / 8f64.sqrt());
    s += &row(4.0, 8.0, 2.9 / 32f64.sqrt());
    s += &row(4.0, 4.0, 3.8 / 4.0);
    s += &row(6.0, 6.0, 3.8 / 6.0);
    let f = sizing::fit(&sizing::parse_fixture(&s, "t").unwrap()).unwrap();
    assert_eq!(f.by_ratio.len(), 2);
    assert!((f.by_ratio[0].1 - 2.8).abs() < 1e-4 && (f.by_ratio[1].1 - 3.8).abs() < 1e-4);
    // By hand: A(0.75) = 2.8 + 0.5 * (3.8 - 2.8) = 3.3; sigma of 3 x 4 = 3.3 / sqrt(12) = 0.952628.
    assert!((f.a_at(0.75).unwrap() - 3.3).abs() < 1e-4);
    assert!((f.sigma_pct(3.0, 4.0).unwrap() - 0.952628).abs() < 1e-4);
    // Outside the measured ratios A is unknown.
    assert!(f.a_at(0.49).is_none() && f.a_at(1.01).is_none());
    // The 2 x 4 point is 2.7/2.8 - 1 = -3.57 % off, the 4 x 8 point +3.57 %: worst 3.57 %.
    assert!((f.worst_residual - 0.1 / 2.8).abs() < 1e-4, "{}", f.worst_residual);
}

#[test]
fn ratio_table_and_range_are_the_same_in_either_row_order() {
    let a = sizing::parse_fixture(&exact(3.3, &SIZES), "t").unwrap();
    let mut b = a.clone();
    b.reverse();
    let (fa, fb) = (sizing::fit(&a).unwrap(), sizing::fit(&b).unwrap());
    assert_eq!(fa.by_ratio, fb.by_ratio);
    for f in [fa, fb] {
        assert_eq!(f.ratio_min, 0.5);
        assert_eq!(f.ratio_max, 1.375);
        assert!(f.by_ratio.windows(2).all(|w| w[0].0 < w[1].0));
    }
}

/// A = 3.3 %*um at every W/L from 0.5 to 1.5.
fn flat33() -> Fit {
    Fit { by_ratio: vec![(0.5, 3.3), (1.5, 3.3)], ratio_min: 0.5, ratio_max: 1.5, worst_residual: 0.0 }
}

#[test]
fn least_area_wins_and_equal_areas_go_to_the_least_l() {
    // By hand, 0.7 % needs W L >= (3.3/0.7)^2 = 22.2245 um2. On a 10 nm W step the least areas per
    // L are: 4: 5.56 (22.24), 4.5: 4.94 (22.23), 5: 4.45 (22.25), 6.5: 3.42 (22.23), 8: 2.78
    // (22.24), the others larger. 4.5 and 6.5 tie at 22.23: the least L is taken.
    let z = sizing::size_unit(&flat33(), 0.7, &sizing::UNIT_BOUNDS).unwrap();
    assert_eq!((z.w_nm, z.l_nm), (4940, 4500));
    assert!(z.predicted_pct <= 0.7 && z.predicted_pct > 0.6999);
    // With A rising with W/L, the narrow shape costs less area; no smaller area meets the target.
    let f = Fit { by_ratio: vec![(0.5, 2.8), (1.0, 3.8)], ratio_min: 0.5, ratio_max: 1.0, worst_residual: 0.0 };
    let z = sizing::size_unit(&f, 0.7, &sizing::UNIT_BOUNDS).unwrap();
    let area = z.w_nm * z.l_nm;
    for l in (4000..=8000).step_by(500) {
        for w in (10..=8000).step_by(10) {
            if let Some(s) = f.sigma_pct(w as f64 / 1000.0, l as f64 / 1000.0) {
                if s <= 0.7 {
                    assert!(w * l >= area, "{} x {} is smaller than the chosen {:?}", w, l, z);
                }
            }
        }
    }
    assert!(z.w_nm as f64 / z.l_nm as f64 <= 0.6, "{:?}", z);
}

#[test]
fn a_target_just_past_reach_fails_and_just_inside_passes() {
    // Reach with A = 3.3: the largest allowed area is W = L = 8 um (ratio 1): sigma 3.3/8.
    let b = sizing::UNIT_BOUNDS;
    let edge = 3.3 / 8.0;
    assert!(sizing::size_unit(&flat33(), edge * 1.001, &b).is_ok());
    let e = sizing::size_unit(&flat33(), edge * 0.999, &b).unwrap_err();
    assert!(e.to_string().contains("no L from 4 to 8 um"), "{}", e);
    // With L at most 4 um, W is at most 6 um (ratio 1.5): W L = 24, sigma 3.3/sqrt(24).
    let b4 = Bounds { l_max_nm: 4000, ..b };
    let edge4 = 3.3 / 24f64.sqrt();
    assert!(sizing::size_unit(&flat33(), edge4 * 1.001, &b4).is_ok());
    assert!(sizing::size_unit(&flat33(), edge4 * 0.999, &b4).is_err());
    // A target that is not a positive number.
    assert!(sizing::size_unit(&flat33(), 0.0, &b).is_err());
    assert!(sizing::size_unit(&flat33(), f64::NAN, &b).is_err());
}

#[test]
fn the_committed_fixture_sizes_the_unit_inside_r2() {
    let p = sizing::load_fixture(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/sizing/nfet_01v8_mismatch.tsv"))).unwrap();
    let f = sizing::fit(&p).unwrap();
    let z = sizing::size_unit(&f, 0.7, &sizing::UNIT_BOUNDS).unwrap();
    assert!(z.l_nm >= 4000, "design-review R2 asks for L of at least 4 um");
    assert!(z.predicted_pct <= 0.7);
    // Each measured size is predicted within 10 % by its ratio's mean A.
    assert!(f.worst_residual < 0.10, "{}", f.worst_residual);
}

#[test]
fn replica_adds_in_quadrature() {
    // By hand: 0.7 % * sqrt(1 + 1/16) = 0.7 * 1.030776 = 0.721543 %.
    assert!((sizing::with_replica(0.7, 16) - 0.721543).abs() < 1e-6);
}

#[test]
fn compare_passes_inside_twenty_percent_and_fails_just_past_either_side() {
    assert!(sizing::compare(0.7, 0.7 * 1.199, 0.2).is_ok());
    assert!(sizing::compare(0.7, 0.7 * 0.801, 0.2).is_ok());
    assert!(sizing::compare(0.7, 0.7 * 1.201, 0.2).is_err());
    assert!(sizing::compare(0.7, 0.7 * 0.799, 0.2).is_err());
    assert!(sizing::compare(0.7, 0.0, 0.2).is_err());
    assert!(sizing::compare(0.7, f64::NAN, 0.2).is_err());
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
    ];
    for (what, text) in cases {
        assert!(sizing::parse_fixture(&text, "t").is_err(), "{} was accepted", what);
    }
    assert!(sizing::parse_fixture(&good, "t").is_ok());
    let missing = std::path::Path::new("no/such/fixture.tsv");
    let e = sizing::load_fixture(missing).unwrap_err();
    assert!(e.to_string().contains("no/such/fixture.tsv"));
    // Fewer than four points also fails in the fit itself.
    let p: Vec<Measured> = sizing::parse_fixture(&good, "t").unwrap().into_iter().take(3).collect();
    assert!(sizing::fit(&p).is_err());
}

fn write_tmp(tag: &str, ext: &str, text: &str) -> std::path::PathBuf {
    let p = std::env::temp_dir().join(format!("eisen-sigma-{}-{}.{}", tag, std::process::id(), ext));
    std::fs::write(&p, text).unwrap();
    p
}

#[test]
fn reads_sigma_from_report_json_and_sim_text() {
    let j = write_tmp("ok", "json", r#"{"figures": {"spec.iu_sigma": 0.0068, "spec.iu_mean": 4.0}}"#);
    assert!((sizing::read_sigma_pct(&j, "iu_sigma").unwrap() - 0.68).abs() < 1e-12);
    let t = write_tmp("ok", "txt", "isrc_dc tt: iu_ua=4.0\nrow iu_mean, met: 4.0 uA\nrow iu_sigma, met: 0.002325208 (at most 0.01) at tt, sigma/mean of 5 samples\n");
    assert!((sizing::read_sigma_pct(&t, "iu_sigma").unwrap() - 0.2325208).abs() < 1e-12);
    // A missed row is read the same way: the comparison is about the figure, not the verdict.
    let t = write_tmp("missed", "txt", "row iu_sigma, missed: 0.0123 (at most 0.01)\n");
    assert!((sizing::read_sigma_pct(&t, "iu_sigma").unwrap() - 1.23).abs() < 1e-12);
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
    ];
    for (tag, ext, text) in cases {
        let p = write_tmp(tag, ext, text);
        assert!(sizing::read_sigma_pct(&p, "iu_sigma").is_err(), "{} was accepted", tag);
    }
    assert!(sizing::read_sigma_pct(std::path::Path::new("no/such/report.json"), "iu_sigma").is_err());
}
