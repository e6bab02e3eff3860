//! Cell names and folders left behind

use std::path::PathBuf;
use std::process::Command;

use eisen_loom::prim::mos::mos_cell;
use eisen_loom::tech::Device;

fn scratch(tag: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("eisen-names-{}-{}", tag, std::process::id()));
    let _ = std::fs::remove_dir_all(&path);
    path
}

fn logic_with_name(name: &str, out: &PathBuf) -> (i32, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_eisen-loom"))
        .args(["prim", "logic", "--kind", "inv1", "--name", name, "--out", out.to_str().unwrap()])
        .output()
        .unwrap();
    (output.status.code().unwrap_or(-1), String::from_utf8_lossy(&output.stderr).trim().to_string())
}

#[test]
fn a_name_of_32_characters_is_drawn_and_33_is_refused() {
    for (length, tag) in [(32, "at"), (33, "past"), (300, "long")] {
        println!("--name of {} characters", length);
        let folder = scratch(tag);
        let out = folder.join("views");
        let (code, error) = logic_with_name(&"n".repeat(length), &out);
        if length <= 32 {
            assert_eq!(code, 0, "{}", error);
            assert!(out.join(format!("{}.gds", "n".repeat(length))).is_file());
        } else {
            assert_eq!(code, 2, "{}", error);
            assert!(error.starts_with("error: --name") && error.contains("at most 32"), "{}", error);
            assert_eq!(error.lines().count(), 1, "{}", error);
            assert!(!folder.exists(), "{} characters left {}", length, folder.display());
        }
        let _ = std::fs::remove_dir_all(&folder);
    }
}

#[test]
fn a_failed_write_leaves_no_folder_it_made() {
    println!("views of a cell whose file names are too long for the file system");
    let folder = scratch("failed");
    std::fs::create_dir_all(&folder).unwrap();
    let mut cell = mos_cell("m", Device::Nfet01v8, 420, 150, 1, None).unwrap();
    cell.name = "n".repeat(300);
    let out = folder.join("new").join("views");
    assert!(eisen_loom::views::write_views(&cell, &out).is_err());
    assert!(!folder.join("new").exists(), "left {}", folder.join("new").display());
    assert!(folder.exists(), "removed a folder it had not made");
    std::fs::remove_dir_all(&folder).unwrap();
}
