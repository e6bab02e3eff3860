//! ngspice output reading

use eisen_loom::ngspice::parse_values;

#[test]
fn reads_each_name_once() {
    let values = parse_values("Circuit: x\niu_ua = 4.01\nrout_mohm = 1.2e+03\nother = 5\n", &["iu_ua", "rout_mohm"]).unwrap();
    assert_eq!(values["iu_ua"], 4.01);
    assert_eq!(values["rout_mohm"], 1200.0);
}

#[test]
fn missing_garbled_duplicate_or_error_fails() {
    assert!(parse_values("iu_ua = 4.0\n", &["iu_ua", "rout_mohm"]).is_err());
    assert!(parse_values("iu_ua = nan\n", &["iu_ua"]).is_err());
    assert!(parse_values("iu_ua = 4.0 uA\n", &["iu_ua"]).is_err());
    assert!(parse_values("iu_ua = 4.0\niu_ua = 4.1\n", &["iu_ua"]).is_err());
    assert!(parse_values("Error: no such vector i(vd)\niu_ua = 4.0\n", &["iu_ua"]).is_err());
    assert!(parse_values("", &["iu_ua"]).is_err());
}

/// 1 V over 1 kohm and 3 kohm: 0.75 V at mid, 0.25 mA out of the + terminal, so i(v1) is -0.25 mA
#[test]
fn runner_against_a_hand_calculation() {
    let dir = std::env::temp_dir().join(format!("eisen-ngspice-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(
        dir.join("div.sp"),
        "divider\nv1 top 0 1\nr1 top mid 1k\nr2 mid 0 3k\n.control\nop\nlet vmid = v(mid)\nlet i_ma = i(v1)*1e3\nprint vmid i_ma\n.endc\n.end\n",
    )
    .unwrap();
    let values = eisen_loom::ngspice::run(&dir, "div.sp", &["vmid", "i_ma"]).unwrap();
    assert!((values["vmid"] - 0.75).abs() < 1e-9, "{}", values["vmid"]);
    assert!((values["i_ma"] + 0.25).abs() < 1e-9, "{}", values["i_ma"]);
    // Unprinted value fails, not zero
    assert!(eisen_loom::ngspice::run(&dir, "div.sp", &["vmid", "vnone"]).is_err());
    // Missing deck
    assert!(eisen_loom::ngspice::run(&dir, "nosuch.sp", &["vmid"]).is_err());
    std::fs::remove_dir_all(&dir).unwrap();
}
