//! The command line: the views appear together; bad input gives one line naming the argument,
//! exit status 2 and no file.

use std::path::PathBuf;
use std::process::Command;

fn bin() -> Command {
    let mut c = Command::new(env!("CARGO_BIN_EXE_eisen-loom"));
    c.current_dir(env!("CARGO_MANIFEST_DIR"));
    c
}

fn tmp(tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("eisen-cli-{}-{}", tag, std::process::id()))
}

fn fixture_file(tag: &str, text: &str) -> PathBuf {
    let p = tmp(tag).with_extension("tsv");
    std::fs::write(&p, text).unwrap();
    p
}

const GOOD: &str = "w_um\tl_um\tvgs_v\tvds_v\tsamples\tmean_ua\tsigma_ua\tsigma_rel_pct\n\
2\t4\t0.7\t0.3\t250\t4\t0.0466690\t1.166726\n\
4\t4\t0.7\t0.3\t250\t4\t0.033\t0.825\n\
5.5\t4\t0.7\t0.3\t250\t4\t0.0281425\t0.703562\n\
4\t8\t0.7\t0.3\t250\t4\t0.0233345\t0.583363\n";

/// Runs and returns (exit code, stderr lines); asserts the output folder was not made.
fn fails(args: &[&str], out: &PathBuf) -> (i32, Vec<String>) {
    let o = bin().args(args).arg("--out").arg(out).output().unwrap();
    let err = String::from_utf8_lossy(&o.stderr).lines().map(|s| s.to_string()).collect::<Vec<_>>();
    assert!(!out.exists(), "a failing command left {}", out.display());
    (o.status.code().unwrap_or(-1), err)
}

#[test]
fn writes_three_views() {
    let fx = fixture_file("good", GOOD);
    let out = tmp("views");
    let o = bin().args(["prim", "isrc", "--mismatch"]).arg(&fx).arg("--out").arg(&out).output().unwrap();
    assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    for ext in ["spice", "gds", "lef"] {
        assert!(out.join(format!("isrc_cas.{}", ext)).exists());
    }
    // No temporary file is left behind.
    assert_eq!(std::fs::read_dir(&out).unwrap().count(), 3);
    std::fs::remove_dir_all(&out).unwrap();
}

#[test]
fn nokit_is_one_line_exit_2_no_file() {
    let out = tmp("nokit");
    let (code, err) = fails(&["prim", "isrc", "--kit", "nokit"], &out);
    assert_eq!(code, 2);
    assert_eq!(err.len(), 1, "{:?}", err);
    assert!(err[0].contains("--kit") && err[0].contains("nokit") && err[0].contains("sky130"), "{}", err[0]);
}

#[test]
fn unknown_device_is_one_line_exit_2_no_file() {
    let out = tmp("dev");
    let (code, err) = fails(&["prim", "isrc", "--dev", "nfet_99v9"], &out);
    assert_eq!(code, 2);
    assert_eq!(err.len(), 1);
    assert!(err[0].contains("--dev") && err[0].contains("nfet_01v8"), "{}", err[0]);
}

#[test]
fn missing_value_is_one_line_exit_2_no_file() {
    let out = tmp("missing");
    let o = bin().args(["prim", "isrc", "--out", out.to_str().unwrap(), "--sigma-pct"]).output().unwrap();
    let err: Vec<String> = String::from_utf8_lossy(&o.stderr).lines().map(|s| s.to_string()).collect();
    assert_eq!(o.status.code(), Some(2));
    assert_eq!(err.len(), 1, "{:?}", err);
    assert!(err[0].contains("--sigma-pct"), "{}", err[0]);
    assert!(!out.exists());
    // No command at all is an error too.
    let o = bin().output().unwrap();
    assert_eq!(o.status.code(), Some(2));
    assert_eq!(String::from_utf8_lossy(&o.stderr).lines().count(), 1);
}

#[test]
fn garbled_or_missing_fixture_and_unreachable_target_fail() {
    let bad = fixture_file("bad", &GOOD.replace("0.033", "abc"));
    let out = tmp("bad");
    let (code, err) = fails(&["prim", "isrc", "--mismatch", bad.to_str().unwrap()], &out);
    assert_eq!(code, 2);
    assert_eq!(err.len(), 1);
    assert!(err[0].contains("sigma_ua") && err[0].contains("line 3"), "{}", err[0]);
    let (code, err) = fails(&["prim", "isrc", "--mismatch", "no/such.tsv"], &out);
    assert_eq!(code, 2);
    assert!(err[0].contains("no/such.tsv"));
    let good = fixture_file("good2", GOOD);
    let (code, err) = fails(&["prim", "isrc", "--mismatch", good.to_str().unwrap(), "--sigma-pct", "0.1"], &out);
    assert_eq!(code, 2);
    assert!(err[0].contains("--sigma-pct"), "{}", err[0]);
}

#[test]
fn off_grid_cascode_length_names_its_argument() {
    let out = tmp("l2grid");
    let (code, err) = fails(&["prim", "isrc", "--l2", "1.0025"], &out);
    assert_eq!(code, 2);
    assert_eq!(err.len(), 1);
    assert!(err[0].contains("--l2"), "{}", err[0]);
}
