//! Summary of make crossings

use std::io::Write;
use std::process::{Command, Stdio};

/// Summary exit code and output
fn summary(log: &str) -> (i32, String, String) {
    let mut child = Command::new("awk")
        .args(["-f", "signoff/crossings-summary.awk"])
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .stdin(Stdio::piped())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .expect("awk runs");
    child.stdin.take().unwrap().write_all(log.as_bytes()).unwrap();
    let output = child.wait_with_output().unwrap();
    (output.status.code().unwrap_or(-1), String::from_utf8_lossy(&output.stdout).to_string(), String::from_utf8_lossy(&output.stderr).to_string())
}

const MET: &str = "== array_dc at x_ff_hot_lowv\n\
array_dc x_ff_hot_lowv: iu_ua=4.0\n\
row array_deviation, met: 0.0138 % (at most 0.2) at x_ff_hot_lowv\n\
row array_iu_sigma, met: 0.0055 (at most 0.01) at x_ff_hot_lowv, sigma/mean of 40 samples\n\
== exit 0\n\
== isrc_margin at x_ff_hot_lowv, schematic\n\
isrc_margin x_ff_hot_lowv: m2_margin_v=0.05\n\
== exit 0\n";

#[test]
fn all_met_counts_runs_and_rows() {
    println!("every row met");
    let (code, out, _) = summary(&format!("{}== time 7 s\n", MET));
    assert_eq!(code, 0, "{}", out);
    assert_eq!(out, "crossings: 2 runs in 7 s, 0 failed; 2 rows, 2 met, 0 missed\n");
}

#[test]
fn a_missed_row_is_named_and_fails() {
    println!("a row just past its limit");
    let log = MET.replace("met: 0.0138 % (at most 0.2)", "missed: 0.2001 % (at most 0.2)").replace("== exit 0\n== isrc", "== exit 1\n== isrc");
    let (code, out, _) = summary(&log);
    assert_eq!(code, 1, "{}", out);
    assert!(out.contains("1 failed; 2 rows, 1 met, 1 missed"), "{}", out);
    assert!(out.contains("failed run: array_dc at x_ff_hot_lowv"), "{}", out);
    assert!(out.contains("miss: row array_deviation, missed: 0.2001 %"), "{}", out);
}

#[test]
fn a_failed_run_without_rows_fails() {
    println!("a run that printed no row");
    let log = MET.replace("m2_margin_v=0.05\n== exit 0", "ngspice failed\n== exit 1");
    let (code, out, _) = summary(&log);
    assert_eq!(code, 1, "{}", out);
    assert!(out.contains("failed run: isrc_margin at x_ff_hot_lowv, schematic"), "{}", out);
}

#[test]
fn garbled_or_empty_logs_fail() {
    println!("garbled and empty logs");
    let (code, _, err) = summary("");
    assert_eq!(code, 1);
    assert!(err.contains("no crossing run"), "{}", err);
    let (code, out, _) = summary(&MET.replace("row array_iu_sigma, met:", "row array_iu_sigma, not measured:"));
    assert_eq!(code, 1, "{}", out);
    let (code, out, _) = summary(&MET.replace("== exit 0\n== isrc", "== exit x\n== isrc"));
    assert_eq!(code, 1, "{}", out);
    let (code, out, _) = summary("== array_dc at x_sf_cold\n== exit 0\n");
    assert_eq!(code, 1, "a run with no row passed: {}", out);
}
