//! Corner names of make bench

use std::process::Command;

/// `make corners` output
fn corners(corner: &str) -> (i32, String, String) {
    let output = Command::new("make")
        .args(["-s", "--no-print-directory", "corners"])
        .arg(format!("CORNER={}", corner))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .expect("make runs");
    (output.status.code().unwrap_or(-1), String::from_utf8_lossy(&output.stdout).trim().to_string(), String::from_utf8_lossy(&output.stderr).trim().to_string())
}

#[test]
fn process_names_expand_to_both_temperatures() {
    assert_eq!(corners("ff"), (0, "ff_cold ff_hot".into(), "".into()));
    assert_eq!(corners("ss"), (0, "ss_cold ss_hot".into(), "".into()));
    assert_eq!(corners("tt"), (0, "tt".into(), "".into()));
    assert_eq!(corners("ss_hot"), (0, "ss_hot".into(), "".into()));
}

#[test]
fn other_words_are_a_one_line_error() {
    for bad in ["xx", "ff_warm", "", "ff ss", "sf"] {
        let (code, out, err) = corners(bad);
        assert_ne!(code, 0, "CORNER='{}' was accepted", bad);
        assert!(out.is_empty());
        assert_eq!(err.lines().filter(|l| l.starts_with("error:")).count(), 1, "{}", err);
    }
}
