//! Strict reading of ngspice's name = value lines.

use eisen_loom::ngspice::parse_values;

#[test]
fn reads_each_name_once() {
    let v = parse_values("Circuit: x\niu_ua = 4.01\nrout_mohm = 1.2e+03\nother = 5\n", &["iu_ua", "rout_mohm"]).unwrap();
    assert_eq!(v["iu_ua"], 4.01);
    assert_eq!(v["rout_mohm"], 1200.0);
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
