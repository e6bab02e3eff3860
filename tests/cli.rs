//! Command line

use std::path::{Path, PathBuf};
use std::process::Command;

fn bin() -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_eisen-loom"));
    command.current_dir(env!("CARGO_MANIFEST_DIR"));
    command
}

/// Unique path per call
fn scratch(tag: &str) -> PathBuf {
    static CALLS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let call = CALLS.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
    let path = std::env::temp_dir().join(format!("eisen-cli-{}-{}-{}", tag, std::process::id(), call));
    let _ = std::fs::remove_dir_all(&path);
    path
}

fn fixture_file(tag: &str, text: &str) -> PathBuf {
    let path = scratch(tag).with_extension("tsv");
    std::fs::write(&path, text).unwrap();
    path
}

const GOOD: &str = "w_um\tl_um\tvgs_v\tvds_v\tsamples\tmean_ua\tsigma_ua\tsigma_rel_pct\n\
2\t4\t0.7\t0.3\t250\t4\t0.0466690\t1.166726\n\
4\t4\t0.7\t0.3\t250\t4\t0.033\t0.825\n\
5.5\t4\t0.7\t0.3\t250\t4\t0.0281425\t0.703562\n\
4\t8\t0.7\t0.3\t250\t4\t0.0233345\t0.583363\n";

/// Exit code and stderr lines
fn run(args: &[&str]) -> (i32, Vec<String>) {
    let output = bin().args(args).output().unwrap();
    let errors = String::from_utf8_lossy(&output.stderr).lines().map(|line| line.to_string()).collect();
    (output.status.code().unwrap_or(-1), errors)
}

/// One-line refusal, nothing written
fn refusal(args: &[&str]) -> String {
    let out = scratch("refused");
    let mut all: Vec<&str> = args.to_vec();
    if args[0] == "prim" || args[..2] == ["array", "unary"] {
        all.extend(["--out", out.to_str().unwrap()]);
    }
    let (code, errors) = run(&all);
    assert_eq!(code, 2, "{:?} exited {}: {:?}", args, code, errors);
    assert_eq!(errors.len(), 1, "{:?}: {:?}", args, errors);
    assert!(!out.exists(), "{:?} left {}", args, out.display());
    errors[0].clone()
}

/// Refusal naming `argument`
fn refused(args: &[&str], argument: &str) {
    let message = refusal(args);
    assert!(message.contains(argument), "{:?}: '{}' does not name {}", args, message, argument);
}

/// Exit 0 in scratch folder
fn drawn(args: &[&str]) {
    let out = scratch("drawn");
    let (code, errors) = run(&[args, &["--out", out.to_str().unwrap()]].concat());
    assert_eq!(code, 0, "{:?}: {:?}", args, errors);
    std::fs::remove_dir_all(&out).unwrap();
}

fn files_in(dir: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(dir).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().to_string()).collect();
    names.sort();
    names
}

#[test]
fn writes_three_views() {
    let fixture = fixture_file("good", GOOD);
    let out = scratch("views");
    let output = bin().args(["prim", "isrc", "--mismatch"]).arg(&fixture).arg("--out").arg(&out).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(files_in(&out), ["isrc_cas.gds", "isrc_cas.lef", "isrc_cas.spice"]);
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn unknown_kit_or_device() {
    refused(&["prim", "isrc", "--kit", "nokit"], "--kit");
    refused(&["prim", "isrc", "--dev", "nfet_99v9"], "--dev");
    refused(&["prim", "mos", "--w", "1", "--l", "1", "--kit", "nokit"], "--kit");
    refused(&["sizing", "unit", "--kit", "nokit"], "--kit");
    refused(&["sizing", "compare", "--from", "x.json", "--kit", "nokit"], "--kit");
    let (_, errors) = run(&["sizing", "unit", "--kit", "nokit"]);
    assert!(errors[0].contains("sky130"), "{}", errors[0]);
}

#[test]
fn missing_values_and_arguments() {
    refused(&["prim", "isrc", "--sigma-pct"], "--sigma-pct");
    refused(&["sizing", "compare"], "--from");
    refused(&["prim", "mos", "--l", "0.5"], "--w");
    let (code, errors) = run(&[]);
    assert_eq!(code, 2);
    assert_eq!(errors.len(), 1);
}

#[test]
fn sizes_out_of_range() {
    refused(&["prim", "mos", "--w", "3000000", "--l", "0.5"], "--w");
    refused(&["prim", "mos", "--w", "1e9", "--l", "0.5"], "--w");
    refused(&["prim", "mos", "--w", "-1", "--l", "0.5"], "--w");
    refused(&["prim", "mos", "--w", "100.005", "--l", "0.5"], "--w");
    refused(&["prim", "mos", "--w", "0.415", "--l", "0.5"], "--w");
    refused(&["prim", "mos", "--w", "1", "--l", "0.145"], "--l");
    refused(&["prim", "mos", "--w", "1", "--l", "nan"], "--l");
    refused(&["prim", "mos", "--w", "1", "--l", "0.5", "--nf", "4294967295"], "--nf");
    refused(&["prim", "mos", "--w", "1", "--l", "0.5", "--nf", "101"], "--nf");
    refused(&["prim", "mos", "--w", "1", "--l", "0.5", "--nf", "0"], "--nf");
    refused(&["prim", "mos", "--w", "1", "--l", "0.5", "--nf", "-2"], "--nf");
    refused(&["prim", "isrc", "--l2", "1e9"], "--l2");
    refused(&["prim", "isrc", "--l2", "0.2"], "--l2");
    refused(&["prim", "isrc", "--l2", "0.325"], "--l2");
    refused(&["prim", "isrc", "--l2", "1.0025"], "--l2");
    refused(&["prim", "isrc", "--tile", "0x2"], "--tile");
    refused(&["prim", "isrc", "--tile", "19x1"], "--tile");
    refused(&["prim", "isrc", "--tile", "2x"], "--tile");
}

#[test]
fn sizes_at_the_limits_are_drawn() {
    for args in [
        ["--w", "0.42", "--l", "0.15", "--nf", "1"],
        ["--w", "100", "--l", "0.15", "--nf", "1"],
        ["--w", "0.42", "--l", "100", "--nf", "1"],
        ["--w", "0.42", "--l", "0.15", "--nf", "100"],
    ] {
        drawn(&[&["prim", "mos"][..], &args[..], &["--ring", "p", "--name", "edge"][..]].concat());
    }
    // One tap reaches 14.5 um, 14.05 of strip: 2 x 0.29 + 13 x 0.8 + 12 x 0.28 = 14.34 um refused, 12 fingers 13.26 and one of 13.47 drawn
    refused(&["prim", "mos", "--w", "0.42", "--l", "0.8", "--nf", "13"], "needs a ring");
    drawn(&["prim", "mos", "--w", "0.42", "--l", "0.8", "--nf", "12", "--name", "lu"]);
    drawn(&["prim", "mos", "--w", "0.42", "--l", "13.47", "--nf", "1", "--name", "lu"]);
    refused(&["prim", "mos", "--w", "0.42", "--l", "13.475", "--nf", "1"], "LU.2");
    refused(&["prim", "mos", "--dev", "pfet_01v8", "--w", "0.42", "--l", "13.475", "--nf", "1"], "LU.3");
    drawn(&["prim", "isrc", "--l2", "0.33"]);
}

#[test]
fn widths_inside_a_ring_stop_at_the_latch_up_reach() {
    // Largest W drawn, next refused
    let cases: [(&[&str], &str, &str, &str); 3] = [
        (&["prim", "mos", "--l", "1", "--nf", "40", "--ring", "p"], "27.57", "27.575", "LU.2"),
        (&["prim", "pair", "--dev", "pfet_01v8", "--ring", "n"], "26.33", "26.335", "LU.3"),
        (&["prim", "mirror", "--ratio", "1:4", "--ring", "p"], "26.91", "26.915", "LU.2"),
    ];
    for (args, most, past, rule) in cases {
        println!("{} at --w {} and {}", args[1], most, past);
        drawn(&[args, &["--w", most][..]].concat());
        let past_args = [args, &["--w", past][..]].concat();
        refused(&past_args, "--w");
        refused(&past_args, rule);
        refused(&past_args, &format!("at most {} um", most));
    }

    // Fingers past LU.2 or LU.3
    for args in [
        &["prim", "mirror", "--ratio", "1:4", "--ring", "p", "--w", "28"][..],
        &["prim", "pair", "--dev", "pfet_01v8", "--ring", "n", "--w", "40"][..],
        &["prim", "mos", "--w", "40", "--l", "1", "--nf", "40", "--ring", "p"][..],
        &["prim", "mirror", "--dev", "nfet_01v8", "--ratio", "11:8", "--pattern", "abba", "--dummies", "3", "--ring", "p", "--w", "94.9", "--l", "2.565"][..],
    ] {
        println!("{}", args.join(" "));
        refused(args, "--w");
        refused(args, "LU.");
    }

    // Short strip, any W
    drawn(&["prim", "mos", "--w", "100", "--l", "1", "--nf", "4", "--ring", "p"]);
}

/// 5 nm past `most`
fn past(most: &str) -> String {
    let nm = (most.parse::<f64>().unwrap() * 1000.0).round() as i64 + 5;
    format!("{}", nm as f64 / 1000.0)
}

#[test]
fn cells_stop_at_the_area_bound() {
    // Largest L drawn, next refused
    let cases: [(&[&str], &str, &str); 4] = [
        (&["prim", "mos", "--w", "10", "--nf", "100", "--ring", "p"], "16.22", "with these fingers"),
        (&["prim", "pair", "--units", "64", "--pattern", "abba", "--ring", "p", "--w", "4"], "10.21", "with these units"),
        (&["prim", "mirror", "--ratio", "64:64", "--pattern", "abba", "--ring", "p", "--w", "3"], "13.325", "with this ratio"),
        (&["prim", "string", "--taps", "64", "--base", "1000", "--w", "0.69"], "14.63", "with these units and rows"),
    ];
    for (args, most, with) in cases {
        println!("{} at --l {} and {}", args[1], most, past(most));
        drawn(&[args, &["--l", most][..]].concat());
        let message = refusal(&[args, &["--l", &past(most)][..]].concat());
        assert!(message.starts_with("error: --l: "), "{}", message);
        assert!(message.contains("area bound of 20000 um2"), "{}", message);
        assert!(message.ends_with(&format!("at most {} um {}", most, with)), "{}", message);
    }

    // One unit a row
    println!("prim string --cols 1 --l 0.51 at --base 728 and 729");
    let one_a_row = ["prim", "string", "--taps", "64", "--w", "0.69", "--l", "0.51", "--cols", "1", "--base"];
    drawn(&[&one_a_row[..], &["728"][..]].concat());
    let message = refusal(&[&one_a_row[..], &["729"][..]].concat());
    assert!(message.contains("draws 20000.243 um2, past the area bound of 20000 um2"), "{}", message);
    assert!(message.ends_with("no L from 0.51 um is, so take fewer units or more of them a row"), "{}", message);

    // DRC runs past 20 minutes
    for (args, argument, named) in [
        (&["prim", "mos", "--w", "100", "--l", "100", "--nf", "100", "--ring", "p"][..], "--w", "LU.2"),
        (&["prim", "mos", "--w", "10", "--l", "100", "--nf", "100", "--ring", "p"][..], "--l", "at most 16.22 um"),
        (&["prim", "string", "--taps", "64", "--base", "1000", "--w", "0.69", "--l", "100", "--cols", "1"][..], "--l", "no L from 0.51 um"),
    ] {
        println!("{}", args.join(" "));
        let message = refusal(args);
        assert!(message.starts_with(&format!("error: {}: ", argument)) && message.contains(named), "{}", message);
    }
}

#[test]
fn the_area_bound_holds_in_both_orders() {
    // Own largest L per order
    for ratio in ["64:16", "16:64", "63:2", "2:63"] {
        let args = ["prim", "mirror", "--ratio", ratio, "--pattern", "abba", "--ring", "p", "--w", "3"];
        let message = refusal(&[&args[..], &["--l", "100"][..]].concat());
        let most = message.rsplit("at most ").next().unwrap().split(' ').next().unwrap().to_string();
        println!("prim mirror --ratio {}: L at most {} um", ratio, most);
        assert!(message.contains("area bound of 20000 um2") && message.ends_with("um with this ratio"), "{}", message);
        drawn(&[&args[..], &["--l", &most][..]].concat());
        let message = refusal(&[&args[..], &["--l", &past(&most)][..]].concat());
        assert!(message.ends_with(&format!("at most {} um with this ratio", most)), "{}", message);
    }

    // Largest tile and array
    println!("prim isrc --tile 18x18 and array unary 16 x 16 at the largest unit");
    drawn(&["prim", "isrc", "--tile", "18x18", "--sigma-pct", "0.47", "--l2", "5.26"]);
    drawn(&["array", "unary", "--rows", "16", "--cols", "16", "--sigma-pct", "0.47"]);
    refused(&["prim", "isrc", "--tile", "19x18"], "--tile");
    refused(&["prim", "isrc", "--tile", "18x19"], "--tile");
}

#[test]
fn garbled_sizes_fail_before_the_area_bound() {
    println!("garbled --l, --nf, --units, --ratio and --base on cells past the bound");
    for (args, argument) in [
        (&["prim", "mos", "--w", "10", "--nf", "100", "--ring", "p", "--l", "16.22x"][..], "--l"),
        (&["prim", "mos", "--w", "10", "--l", "100", "--ring", "p", "--nf", "1e2"][..], "--nf"),
        (&["prim", "pair", "--units", "64x", "--pattern", "abba", "--ring", "p", "--l", "100"][..], "--units"),
        (&["prim", "mirror", "--ratio", "64;64", "--pattern", "abba", "--ring", "p", "--l", "100"][..], "--ratio"),
        (&["prim", "string", "--taps", "64", "--base", "1000.0", "--l", "100"][..], "--base"),
        (&["prim", "string", "--taps", "64", "--base", "1000", "--l", ""][..], "--l"),
    ] {
        let message = refusal(args);
        assert!(message.starts_with(&format!("error: {}: ", argument)) && !message.contains("area bound"), "{:?}: {}", args, message);
    }
}

#[test]
fn the_cascode_stops_at_the_latch_up_reach() {
    println!("prim isrc --l2 7.26 and 7.265");
    drawn(&["prim", "isrc", "--l2", "7.26"]);
    refused(&["prim", "isrc", "--l2", "7.265"], "--l2");
    refused(&["prim", "isrc", "--l2", "7.265"], "LU.2");
    refused(&["prim", "isrc", "--l2", "100"], "at most 7.26 um");
}

#[test]
fn a_view_in_the_way_leaves_no_file() {
    for blocked in ["isrc_cas.gds", "isrc_cas.lef", "isrc_cas.spice"] {
        let out = scratch("blocked");
        std::fs::create_dir_all(out.join(blocked)).unwrap();
        let (code, errors) = run(&["prim", "isrc", "--out", out.to_str().unwrap()]);
        assert_eq!(code, 2, "{}: {:?}", blocked, errors);
        assert_eq!(errors.len(), 1);
        assert!(errors[0].contains(blocked), "{}", errors[0]);
        assert_eq!(files_in(&out), [blocked], "{} left files behind", blocked);
        std::fs::remove_dir_all(&out).unwrap();
    }
}

#[test]
fn garbled_or_missing_fixture_and_unreachable_target() {
    let bad = fixture_file("bad", &GOOD.replace("0.033", "abc"));
    refused(&["prim", "isrc", "--mismatch", bad.to_str().unwrap()], "line 3");
    let huge = fixture_file("huge", &GOOD.replacen("2\t4\t", "1e300\t4\t", 1));
    refused(&["prim", "isrc", "--mismatch", huge.to_str().unwrap()], "w_um");
    refused(&["prim", "isrc", "--mismatch", "no/such.tsv"], "no/such.tsv");
    let good = fixture_file("good2", GOOD);
    refused(&["prim", "isrc", "--mismatch", good.to_str().unwrap(), "--sigma-pct", "0.1"], "--sigma-pct");
    refused(&["prim", "isrc", "--mismatch", good.to_str().unwrap(), "--sigma-pct", "-1"], "--sigma-pct");
    refused(&["sizing", "unit", "--mismatch", good.to_str().unwrap(), "--sigma-pct", "nan"], "--sigma-pct");
}

fn report(tag: &str, text: &str) -> PathBuf {
    let path = scratch(tag).with_extension("json");
    std::fs::write(&path, text).unwrap();
    path
}

#[test]
fn compare_arguments() {
    let good = report("report", r#"{"figures": {"spec.iu_sigma": 0.0068}}"#);
    let from = good.to_str().unwrap();
    let (code, errors) = run(&["sizing", "compare", "--from", from]);
    assert_eq!(code, 0, "{:?}", errors);
    refused(&["sizing", "compare", "--from", from, "--tol", "nan"], "--tol");
    refused(&["sizing", "compare", "--from", from, "--tol=-1"], "--tol");
    refused(&["sizing", "compare", "--from", from, "--tol", "0"], "--tol");
    refused(&["sizing", "compare", "--from", from, "--tol", "1.5"], "--tol");
    refused(&["sizing", "compare", "--from", from, "--replica", "0"], "--replica");
    refused(&["sizing", "compare", "--from", from, "--replica", "-3"], "--replica");
    let twice = report("twice", r#"{"figures": {"spec.iu_sigma": 0.5, "spec.iu_sigma": 0.0068}}"#);
    refused(&["sizing", "compare", "--from", twice.to_str().unwrap()], "twice");
    let partial = report("partial", r#"{"verdict": "PARTIAL", "figures": {}}"#);
    refused(&["sizing", "compare", "--from", partial.to_str().unwrap()], "make signoff");
    let far = report("far", r#"{"figures": {"spec.iu_sigma": 0.0200}}"#);
    let (code, errors) = run(&["sizing", "compare", "--from", far.to_str().unwrap()]);
    assert_eq!(code, 2);
    assert!(errors[0].contains("beyond 20 %"), "{:?}", errors);
}

#[test]
fn mos_netlist_and_width_as_asked() {
    let out = scratch("mos_nf4");
    let (code, errors) = run(&["prim", "mos", "--w", "2", "--l", "0.5", "--nf", "4", "--name", "mos_nf4", "--out", out.to_str().unwrap()]);
    assert_eq!(code, 0, "{:?}", errors);
    let text = std::fs::read_to_string(out.join("mos_nf4.spice")).unwrap();
    let body = |text: &str| text.lines().filter(|line| !line.starts_with('*')).map(|line| line.to_string()).collect::<Vec<_>>();
    assert_eq!(body(&text), body(include_str!("fixtures/mos_nf4.spice")));

    // Drawn finger width
    let library = eisen_loom::gds::read(&out.join("mos_nf4.gds")).unwrap();
    let mut heights = Vec::new();
    for element in &library.structs[0].elems {
        if let gds21::GdsElement::GdsBoundary(boundary) = element {
            if (boundary.layer, boundary.datatype) == eisen_loom::tech::DIFF.gds {
                let ys: Vec<i32> = boundary.xy.iter().map(|point| point.y).collect();
                heights.push(ys.iter().max().unwrap() - ys.iter().min().unwrap());
            }
        }
    }
    assert_eq!(heights, [2000]);
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn mirror_and_pair_refuse_bad_input() {
    println!("mirror and pair error paths");
    let mirror = ["prim", "mirror", "--ratio"];
    refused(&[&mirror[..], &["0:4"]].concat(), "--ratio");
    refused(&[&mirror[..], &["4:0"]].concat(), "--ratio");
    refused(&[&mirror[..], &["1:65"]].concat(), "--ratio");
    refused(&[&mirror[..], &["1/4"]].concat(), "--ratio");
    refused(&[&mirror[..], &["1:4:2"]].concat(), "--ratio");
    refused(&[&mirror[..], &["1:-4"]].concat(), "--ratio");
    refused(&[&mirror[..], &["1:4", "--pattern", "spiral"]].concat(), "--pattern");
    refused(&[&mirror[..], &["1:4", "--pattern", "cc"]].concat(), "--ratio/--pattern");
    refused(&[&mirror[..], &["1:1", "--pattern", "abba"]].concat(), "--ratio/--pattern");
    refused(&[&mirror[..], &["1:4", "--dev", "nfet_99v9"]].concat(), "--dev");
    refused(&[&mirror[..], &["1:4", "--kit", "nokit"]].concat(), "--kit");
    refused(&[&mirror[..], &["1:4", "--ring", "q"]].concat(), "--ring");
    refused(&[&mirror[..], &["1:4", "--ring", "n"]].concat(), "--ring");
    refused(&[&mirror[..], &["1:4", "--dummies", "5"]].concat(), "--dummies");
    refused(&[&mirror[..], &["1:4", "--w", "0.4"]].concat(), "--w");
    refused(&[&mirror[..], &["1:4", "--name", "a b"]].concat(), "--name");
    refused(&["prim", "mirror"], "--ratio");
    let pair = ["prim", "pair"];
    refused(&[&pair[..], &["--units", "0"]].concat(), "--units");
    refused(&[&pair[..], &["--units", "65"]].concat(), "--units");
    refused(&[&pair[..], &["--units", "3", "--pattern", "cc"]].concat(), "--units/--pattern");
    refused(&[&pair[..], &["--pattern", "spiral"]].concat(), "--pattern");
    refused(&[&pair[..], &["--dev", "pfet_01v8", "--ring", "p"]].concat(), "--ring");
    refused(&[&pair[..], &["--kit", "nokit"]].concat(), "--kit");
    refused(&["prim", "mos", "--w", "1", "--l", "1", "--ring", "n"], "--ring");
}

#[test]
fn mirror_command_writes_its_cell() {
    let out = scratch("mirror");
    let output = bin()
        .args(["prim", "mirror", "--dev", "nfet_01v8", "--ratio", "1:4", "--pattern", "abba", "--dummies", "1", "--ring", "p", "--out"])
        .arg(&out)
        .output()
        .unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(String::from_utf8_lossy(&output.stdout).contains("placement = BBABB"));
    assert_eq!(files_in(&out), ["mirror_1to4.gds", "mirror_1to4.lef", "mirror_1to4.spice"]);
    let text = std::fs::read_to_string(out.join("mirror_1to4.spice")).unwrap();
    assert!(text.starts_with("* mirror_1to4 -- generated by eisen-loom"), "{}", text);
    std::fs::remove_dir_all(&out).unwrap();

    drawn(&["prim", "pair", "--units", "4", "--pattern", "abab", "--ring", "p"]);
}

#[test]
fn compare_in_millivolts() {
    let pair = report("pair", r#"{"figures": {"spec.pair_offset": 1.10}}"#);
    let from = pair.to_str().unwrap();
    let (code, errors) = run(&["sizing", "compare", "--from", from, "--row", "pair_offset", "--unit", "mv", "--predicted", "1.0"]);
    assert_eq!(code, 0, "{:?}", errors);
    // 1.10 against 0.9 is 22 % off, against 0.92 19.6 %
    let (code, errors) = run(&["sizing", "compare", "--from", from, "--row", "pair_offset", "--unit", "mv", "--predicted", "0.9"]);
    assert_eq!(code, 2);
    assert!(errors[0].contains("beyond 20 %") && !errors[0].contains("1.1000 %"), "{:?}", errors);
    let (code, _) = run(&["sizing", "compare", "--from", from, "--row", "pair_offset", "--unit", "mv", "--predicted", "0.92"]);
    assert_eq!(code, 0);
    refused(&["sizing", "compare", "--from", from, "--row", "pair_offset", "--unit", "volt", "--predicted", "1"], "--unit");
    refused(&["sizing", "compare", "--from", from, "--row", "pair_offset", "--unit", "mv"], "--predicted");
    refused(&["sizing", "compare", "--from", from, "--row", "other", "--unit", "mv", "--predicted", "1"], "spec.other");
    refused(&["sizing", "pair", "--dev", "nfet_01v8"], "nfet_01v8_offset.tsv");
    refused(&["sizing", "mirror", "--ratio", "0:1"], "--ratio");
    refused(&["sizing", "mirror", "--ratio", "1:4", "--w", "30", "--l", "1"], "--w/--l");
}

#[test]
fn array_unary_writes_three_views() {
    let out = scratch("array");
    let output = bin().args(["array", "unary", "--rows", "4", "--cols", "4", "--order", "q2-walk", "--cell", "isrc_cas", "--out", out.to_str().unwrap()]).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(files_in(&out), ["array4x4.gds", "array4x4.lef", "array4x4.spice"]);
    let text = String::from_utf8_lossy(&output.stdout);
    assert!(text.contains("u14    u6    u8 spare"), "{}", text);
    let spice = std::fs::read_to_string(out.join("array4x4.spice")).unwrap();
    assert!(spice.starts_with("* array4x4 -- generated by eisen-loom"));
    let _ = std::fs::remove_dir_all(&out);
}

#[test]
fn array_unary_refuses_bad_input() {
    refused(&["array", "unary", "--rows", "3", "--cols", "4"], "--rows");
    refused(&["array", "unary", "--rows", "4", "--cols", "32"], "--cols");
    refused(&["array", "unary", "--rows", "2", "--cols", "4"], "--rows/--cols");
    refused(&["array", "unary", "--rows", "4", "--cols", "4", "--order", "zigzag"], "--order");
    refused(&["array", "unary", "--rows", "4", "--cols", "4", "--cell", "mos_nf4"], "--cell");
    refused(&["array", "unary", "--rows", "4", "--cols", "4", "--kit", "nokit"], "--kit");
    refused(&["array", "unary", "--rows", "4", "--cols", "4", "--name", "bad name"], "--name");
    refused(&["array", "unary", "--rows", "-4", "--cols", "4"], "--rows");
    refused(&["array", "unary", "--cols", "4"], "--rows");
}

#[test]
fn array_study_prints_every_order_and_gradient() {
    let output = bin().args(["array", "study", "--rows", "16", "--cols", "16"]).output().unwrap();
    assert!(output.status.success());
    let text = String::from_utf8_lossy(&output.stdout);
    let rows: Vec<&str> = text.lines().filter(|line| line.starts_with("| ") && !line.starts_with("| order")).collect();
    assert_eq!(rows.len(), 20, "{}", text);
    assert!(rows.iter().any(|row| row.starts_with("| row | y | 0.3371 | 128 | 0.1542 | 16 |")), "{}", text);
    refused(&["array", "study", "--rows", "16", "--cols", "5"], "--cols");
}

#[test]
fn numbers_are_refused_with_their_argument_and_range() {
    println!("numbers out of range or not numbers");
    let cases: [(&[&str], &str, &str); 12] = [
        (&["prim", "mos", "--w", "1", "--l", "0.5", "--nf", "-1"], "--nf", "from 1 to 100"),
        (&["prim", "mos", "--w", "abc", "--l", "0.5"], "--w", "from 0.42 to 100 um"),
        (&["prim", "mos", "--w", "1", "--l", "1e9"], "--l", "from 0.15 to 100 um"),
        (&["prim", "pair", "--units", "1e9"], "--units", "from 1 to 64"),
        (&["prim", "pair", "--w", "abc"], "--w", "from 0.42 to 100 um"),
        (&["prim", "pair", "--dummies", "-1"], "--dummies", "from 0 to 4"),
        (&["prim", "isrc", "--tile", "-1x2"], "--tile", "each from 1 to 18"),
        (&["prim", "mirror", "--ratio", "-1:4"], "--ratio", "each from 1 to 64"),
        (&["prim", "isrc", "--sigma-pct", "1e9"], "--sigma-pct", "from 0.1 to 5"),
        (&["prim", "isrc", "--sigma-pct", "5.01"], "--sigma-pct", "from 0.1 to 5"),
        (&["array", "unary", "--rows", "x", "--cols", "4"], "--rows", "2, 4, 8 or 16"),
        (&["sizing", "compare", "--from", "x.json", "--replica", "1e3"], "--replica", "from 1 to 1024"),
    ];
    for (args, argument, range) in cases {
        refused(args, argument);
        let (_, errors) = run(args);
        assert!(errors[0].contains(range), "{:?}: '{}' does not give the range {}", args, errors[0], range);
        assert!(!errors[0].contains("invalid digit") && !errors[0].contains("unexpected argument"), "{:?}: {}", args, errors[0]);
    }
}

#[test]
fn sigma_target_at_its_upper_limit_is_drawn() {
    println!("--sigma-pct 5, the upper limit");
    drawn(&["prim", "isrc", "--sigma-pct", "5"]);
}

/// Exit code, stdout and stderr
fn run_all(args: &[&str]) -> (i32, String, String) {
    let output = bin().args(args).output().unwrap();
    (output.status.code().unwrap_or(-1), String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string())
}

#[test]
fn an_unwritable_out_is_named_and_nothing_is_printed() {
    println!("--out at a file, at a folder holding a view as a folder, at a folder that cannot be written");
    let file = fixture_file("plainfile", "not a folder\n");
    let blocked = scratch("gds-folder");
    std::fs::create_dir_all(blocked.join("mirror_1to4.gds")).unwrap();
    std::fs::create_dir_all(blocked.join("pair.gds")).unwrap();
    std::fs::create_dir_all(blocked.join("array4x4.gds")).unwrap();
    std::fs::create_dir_all(blocked.join("isrc_cas.gds")).unwrap();
    let commands: [&[&str]; 4] = [
        &["prim", "mirror", "--ratio", "1:4", "--ring", "p"],
        &["prim", "pair", "--ring", "n", "--dev", "pfet_01v8"],
        &["array", "unary", "--rows", "4", "--cols", "4"],
        &["prim", "isrc"],
    ];
    // /proc refuses even root
    for out in [file.to_str().unwrap(), blocked.to_str().unwrap(), "/proc"] {
        for command in commands {
            let args = [command, &["--out", out]].concat();
            let (code, stdout, stderr) = run_all(&args);
            assert_eq!(code, 2, "{:?}", args);
            assert_eq!(stderr.lines().count(), 1, "{:?}: {}", args, stderr);
            assert!(stderr.starts_with("error: --out: "), "{:?}: {}", args, stderr);
            assert!(!stderr.contains(".tmp"), "{:?}: {}", args, stderr);
            assert!(stdout.is_empty(), "{:?} printed before failing: {}", args, stdout);
        }
    }
    assert_eq!(files_in(&blocked), ["array4x4.gds", "isrc_cas.gds", "mirror_1to4.gds", "pair.gds"]);
    std::fs::remove_dir_all(&blocked).unwrap();
}

#[test]
fn the_unit_source_is_nfet_only() {
    println!("isrc_cas and its arrays refuse pfet_01v8");
    refused(&["prim", "isrc", "--dev", "pfet_01v8"], "--dev");
    refused(&["prim", "isrc", "--dev", "pfet_01v8", "--tile", "2x2"], "--dev");
    refused(&["array", "unary", "--rows", "4", "--cols", "4", "--dev", "pfet_01v8"], "--dev");
    refused(&["array", "study", "--rows", "16", "--cols", "16", "--dev", "pfet_01v8"], "--dev");
    refused(&["sizing", "unit", "--dev", "pfet_01v8"], "--dev");
    let (_, errors) = run(&["prim", "isrc", "--dev", "pfet_01v8"]);
    assert!(errors[0].contains("allowed: nfet_01v8"), "{}", errors[0]);

    drawn(&["array", "unary", "--rows", "4", "--cols", "4", "--dev", "nfet_01v8"]);
}

#[test]
fn an_odd_pair_names_the_patterns_that_work() {
    println!("a pair of odd units");
    refused(&["prim", "pair", "--units", "51", "--pattern", "row"], "--units/--pattern");
    let (_, errors) = run(&["prim", "pair", "--units", "51", "--pattern", "row"]);
    assert!(errors[0].contains("abab") && errors[0].contains("even count"), "{}", errors[0]);
    assert!(!errors[0].contains("make one count even"), "{}", errors[0]);
    // Mirror with odd counts
    let (_, errors) = run(&["prim", "mirror", "--ratio", "3:5", "--pattern", "cc"]);
    assert!(errors[0].contains("make one count even") || errors[0].contains("patterns that centre it"), "{}", errors[0]);
}

#[test]
fn string_and_mim_refusals() {
    println!("prim string");
    refused(&["prim", "string", "--taps", "32", "--kit", "nokit"], "--kit");
    refused(&["prim", "string", "--taps", "32", "--dev", "nfet_01v8"], "--dev");
    refused(&["prim", "string"], "--taps");
    for taps in ["1", "65", "0", "-3", "abc", "2.5", ""] {
        refused(&["prim", "string", "--taps", taps], "--taps");
    }
    refused(&["prim", "string", "--taps", "32", "--base", "1001"], "--base");
    refused(&["prim", "string", "--taps", "32", "--base", "-1"], "--base");
    for w in ["0.5", "1.41", "0.345", "nan", "x"] {
        refused(&["prim", "string", "--taps", "32", "--w", w], "--w");
    }
    for l in ["0.505", "100.005", "0.5125", "-1"] {
        refused(&["prim", "string", "--taps", "32", "--l", l], "--l");
    }
    for cols in ["0", "4", "256", "257"] {
        refused(&["prim", "string", "--taps", "32", "--cols", cols], "--cols");
    }
    refused(&["prim", "string", "--taps", "32", "--name", "bad-name"], "--name");

    println!("prim mim");
    refused(&["prim", "mim", "--c", "2p", "--kit", "nokit"], "--kit");
    refused(&["prim", "mim", "--c", "2p", "--dev", "res_high_po"], "--dev");
    refused(&["prim", "mim"], "--c");
    for c in ["49f", "20.1p", "2", "2e-12", "p", "-2p", "nanp", "2n", ""] {
        refused(&["prim", "mim", "--c", c], "--c");
    }
}

#[test]
fn string_and_mim_at_their_limits_are_drawn() {
    drawn(&["prim", "string", "--taps", "2"]);
    drawn(&["prim", "string", "--taps", "64", "--base", "1000", "--w", "0.69", "--l", "0.51", "--cols", "255"]);
    drawn(&["prim", "string", "--taps", "33", "--l", "100", "--cols", "1"]);
    drawn(&["prim", "mim", "--c", "50f"]);
    drawn(&["prim", "mim", "--c", "20p"]);
    drawn(&["prim", "mim", "--c", "20pF"]);
}

#[test]
fn string_and_mim_write_their_design_values() {
    let out = scratch("design");
    let (code, errors) = run(&["prim", "string", "--taps", "4", "--base", "2", "--out", out.to_str().unwrap()]);
    assert_eq!(code, 0, "{:?}", errors);
    assert_eq!(files_in(&out), ["string4_base2.design.spice", "string4_base2.gds", "string4_base2.lef", "string4_base2.spice"]);
    let design = std::fs::read_to_string(out.join("string4_base2.design.spice")).unwrap();
    assert!(design.contains(".param design_units = 5\n"), "{}", design);
    assert!(design.contains(".func design_unit_ohm(t) {"), "{}", design);
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn logic_and_dig_commands() {
    println!("prim logic refusals");
    refused(&["prim", "logic", "--kind", "dff", "--kit", "nokit"], "--kit");
    refused(&["prim", "logic", "--kind", "nand3"], "--kind");
    refused(&["prim", "logic"], "--kind");
    refused(&["prim", "logic", "--kind", "inv1", "--name", "a b"], "--name");
    for kind in ["inv1", "inv2", "inv4", "nand2", "nor2", "tg", "cap1", "dff"] {
        drawn(&["prim", "logic", "--kind", kind]);
    }

    println!("dac dig writes its views and the bench's stimulus");
    let out = scratch("dig");
    let (code, errors) = run(&["dac", "dig", "--out", out.to_str().unwrap()]);
    assert_eq!(code, 0, "{:?}", errors);
    assert_eq!(files_in(&out), ["txdac8_dig.design.spice", "txdac8_dig.gds", "txdac8_dig.lef", "txdac8_dig.spice"]);
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn bench_otrim_prints_its_figures_or_refuses() {
    println!("bench otrim on a missing file");
    refused(&["bench", "otrim", "--data", "no/such/otrim.txt"], "no/such/otrim.txt");

    println!("bench otrim on ideal 1 uA steps");
    let mut text = String::new();
    for volts in ["1.75", "1.8"] {
        for code in 0..64 {
            text.push_str(&format!(" {} {} {:e}\n", code, volts, code as f64 * 1e-6));
        }
    }
    let data = fixture_file("otrim", &text);
    let (code, stdout, stderr) = run_all(&["bench", "otrim", "--data", data.to_str().unwrap()]);
    assert_eq!(code, 0, "{}", stderr);
    let names: Vec<&str> = stdout.lines().map(|line| line.split(" = ").next().unwrap()).collect();
    assert_eq!(names, ["code0_max_na", "code1_min_ua", "code1_max_ua", "code63_min_ua", "mean_step_ua", "step_min_rel", "step_max_rel", "step_mid_rel"]);
    assert!(stdout.contains("step_mid_rel = 1.000000"), "{}", stdout);
    std::fs::remove_file(&data).unwrap();
}
