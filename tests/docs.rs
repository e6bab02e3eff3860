//! Command lines of the guides

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::Command;

const BINARY: &str = "target/release/eisen-loom";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// README and doc guides
fn guides() -> Vec<PathBuf> {
    let mut files = vec![root().join("README.md")];
    let mut docs: Vec<PathBuf> = std::fs::read_dir(root().join("doc")).unwrap().map(|entry| entry.unwrap().path()).filter(|path| matches!(path.extension().and_then(|e| e.to_str()), Some("md") | Some("rst"))).collect();
    docs.sort();
    files.extend(docs);
    files
}

/// Code spans and block lines
fn code(text: &str) -> Vec<String> {
    let mut found = Vec::new();
    let mut fenced = false;
    let mut paragraph = String::new();
    for line in text.lines().chain([""]) {
        let block = fenced || line.starts_with("    ") || line.trim_start().starts_with("```");
        if block || line.trim().is_empty() {
            found.extend(spans(&paragraph));
            paragraph.clear();
        } else {
            paragraph.push(' ');
            paragraph.push_str(line.trim());
        }
        if line.trim_start().starts_with("```") {
            fenced = !fenced;
        } else if block {
            found.push(line.trim().to_string());
        }
    }
    found
}

/// Spans of rst or Markdown
fn spans(paragraph: &str) -> Vec<String> {
    let marks = if paragraph.contains("``") { "``" } else { "`" };
    paragraph.split(marks).skip(1).step_by(2).map(|span| span.trim().to_string()).collect()
}

/// Compiler command lines
fn command_lines(text: &str) -> Vec<String> {
    code(text).into_iter().filter(|line| line.starts_with("eisen-loom ") || line.starts_with(BINARY)).collect()
}

#[test]
fn spans_and_blocks_are_found() {
    println!("code spans and blocks of a guide");
    let text = "Run `target/release/eisen-loom sizing unit` and `make\nstudy`.\n\n    target/release/eisen-loom prim isrc\n    make all\n\nplain eisen-loom words, ``make rules``\n";
    assert_eq!(code(text), ["target/release/eisen-loom sizing unit", "make study", "target/release/eisen-loom prim isrc", "make all", "make rules"]);
    assert_eq!(command_lines(text), ["target/release/eisen-loom sizing unit", "target/release/eisen-loom prim isrc"]);
}

/// Folder with fixtures and report
fn scratch(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("eisen-docs-{}-{}", tag, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("sizing")).unwrap();
    for fixture in ["nfet_01v8_mismatch.tsv", "pfet_01v8_offset.tsv"] {
        std::fs::copy(root().join("sizing").join(fixture), folder.join("sizing").join(fixture)).unwrap();
    }
    std::fs::create_dir_all(folder.join("build/signoff/prims")).unwrap();
    let report = r#"{"verdict": "PASS", "figures": {"spec.iu_sigma": 0.0068, "spec.array_iu_sigma": 0.0068, "spec.mirror_ratio_sigma": 0.0037, "spec.pair_offset": 1.0}}"#;
    std::fs::write(folder.join("build/signoff/prims/report.json"), report).unwrap();
    folder
}

#[test]
fn every_compiler_line_of_the_guides_runs() {
    let folder = scratch("runs");
    let mut seen = BTreeSet::new();
    let mut failures = Vec::new();
    for guide in guides() {
        let text = std::fs::read_to_string(&guide).unwrap();
        let name = guide.strip_prefix(root()).unwrap().display().to_string();
        for line in command_lines(&text) {
            if line.starts_with("eisen-loom ") {
                failures.push(format!("{}: '{}' names no path; write {}", name, line, BINARY));
                continue;
            }
            if !seen.insert(line.clone()) {
                continue;
            }
            println!("{}: {}", name, line);
            let words: Vec<&str> = line.split_whitespace().collect();
            let output = Command::new(env!("CARGO_BIN_EXE_eisen-loom")).args(&words[1..]).current_dir(&folder).output().unwrap();
            if !output.status.success() {
                failures.push(format!("{}: '{}' exited {:?}: {}", name, line, output.status.code(), String::from_utf8_lossy(&output.stderr).trim()));
            }
        }
    }
    let _ = std::fs::remove_dir_all(&folder);
    assert!(seen.len() >= 10, "only {} compiler lines found", seen.len());
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

// Make's compiler lines by folder
fn make_owned_folders() -> BTreeMap<String, String> {
    let output = Command::new("make").args(["-Bn", "all", "cases"]).current_dir(root()).output().expect("make runs");
    let mut owned = BTreeMap::new();
    for line in String::from_utf8_lossy(&output.stdout).lines().filter(|line| line.starts_with(BINARY)) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let at = words.iter().position(|word| *word == "--out").unwrap_or_else(|| panic!("'{}' has no --out", line));
        owned.insert(words[at + 1].trim_end_matches('/').to_string(), line.to_string());
    }
    assert!(owned.len() >= 20, "make -Bn gave only {} compiler lines", owned.len());
    owned
}

// Files a line wrote
fn run_line(line: &str, folder: &Path) -> Result<Vec<PathBuf>, String> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let output = Command::new(env!("CARGO_BIN_EXE_eisen-loom")).args(&words[1..]).current_dir(folder).output().unwrap();
    if !output.status.success() {
        return Err(format!("exited {:?}: {}", output.status.code(), String::from_utf8_lossy(&output.stderr).trim()));
    }
    Ok(String::from_utf8_lossy(&output.stdout).lines().filter_map(|text| text.strip_prefix("wrote ")).map(PathBuf::from).collect())
}

#[test]
fn no_guide_line_changes_a_folder_that_make_owns() {
    let owned = make_owned_folders();
    let guide_folder = scratch("guide");
    let make_folder = scratch("make");
    let mut made = BTreeSet::new();
    let mut failures = Vec::new();
    let mut count = 0;
    for guide in guides() {
        let text = std::fs::read_to_string(&guide).unwrap();
        let name = guide.strip_prefix(root()).unwrap().display().to_string();
        for line in command_lines(&text).into_iter().filter(|line| line.starts_with(BINARY)) {
            let written = match run_line(&line, &guide_folder) {
                Ok(files) => files,
                Err(error) => {
                    failures.push(format!("{}: '{}' {}", name, line, error));
                    continue;
                }
            };
            for file in written {
                let Some(parent) = file.parent().map(|parent| parent.display().to_string()) else { continue };
                let Some(recipe) = owned.get(&parent) else { continue };
                count += 1;
                if made.insert(parent.clone()) {
                    run_line(recipe, &make_folder).unwrap_or_else(|error| panic!("'{}' {}", recipe, error));
                }
                let ours = std::fs::read(guide_folder.join(&file)).unwrap();
                if std::fs::read(make_folder.join(&file)).ok() != Some(ours) {
                    failures.push(format!("{}: '{}' writes {}, which '{}' owns, with other contents", name, line, file.display(), recipe));
                }
            }
        }
    }
    println!("{} files that guide lines write into folders of make", count);
    let _ = std::fs::remove_dir_all(&guide_folder);
    let _ = std::fs::remove_dir_all(&make_folder);
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

/// Makefile targets from make
fn make_targets() -> BTreeSet<String> {
    let output = Command::new("make").args(["-pRrq", "-f", "Makefile", ":"]).current_dir(root()).output().expect("make runs");
    let text = String::from_utf8_lossy(&output.stdout);
    let targets: BTreeSet<String> = text
        .lines()
        .filter(|line| !line.starts_with(['#', '\t', '.']) && !line.contains(":=") && !line.contains("::="))
        .filter_map(|line| line.split_once(':').map(|(name, _)| name.trim().to_string()))
        .filter(|name| !name.is_empty() && !name.contains(' ') && !name.contains('$'))
        .collect();
    assert!(targets.contains("all") && targets.contains("check"), "make's database gave no targets");
    targets
}

#[test]
fn every_make_line_of_the_guides_names_a_target() {
    let targets = make_targets();
    let mut failures = Vec::new();
    let mut count = 0;
    for guide in guides() {
        let text = std::fs::read_to_string(&guide).unwrap();
        let name = guide.strip_prefix(root()).unwrap().display().to_string();
        for line in code(&text).into_iter().filter(|line| line.starts_with("make ")) {
            count += 1;
            for word in line.split_whitespace().skip(1).filter(|word| !word.contains('=') && !word.starts_with('-')) {
                if !targets.contains(word) {
                    failures.push(format!("{}: '{}': no target {}", name, line, word));
                }
            }
        }
    }
    println!("{} make lines", count);
    assert!(count >= 5, "only {} make lines found", count);
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

/// Corners and benches, includes too
fn declared(config: &Path) -> BTreeSet<String> {
    let text = std::fs::read_to_string(config).unwrap_or_else(|e| panic!("{}: {}", config.display(), e));
    let mut names = BTreeSet::new();
    for line in text.lines() {
        let line = line.trim();
        if let Some(value) = line.strip_prefix("name = \"") {
            names.insert(value.trim_end_matches('"').to_string());
        }
        if let Some(list) = line.strip_prefix("include = ") {
            for included in list.trim_matches(['[', ']']).split(',') {
                names.extend(declared(&root().join(included.trim().trim_matches('"'))));
            }
        }
    }
    names
}

#[test]
fn every_signoff_line_of_the_guides_names_its_configuration_bench_and_corner() {
    let mut failures = Vec::new();
    let mut count = 0;
    for guide in guides() {
        let text = std::fs::read_to_string(&guide).unwrap();
        let name = guide.strip_prefix(root()).unwrap().display().to_string();
        for line in code(&text).into_iter().filter(|line| line.starts_with("signoff sim ") || line.starts_with("signoff run ")) {
            count += 1;
            let words: Vec<&str> = line.split_whitespace().collect();
            let config = root().join(words.get(2).copied().unwrap_or(""));
            if !config.is_file() {
                failures.push(format!("{}: '{}': no configuration", name, line));
                continue;
            }
            let names = declared(&config);
            if words[1] == "sim" && !names.contains(words.get(3).copied().unwrap_or("")) {
                failures.push(format!("{}: '{}': no bench {:?}", name, line, words.get(3)));
            }
            if let Some(at) = words.iter().position(|word| *word == "--corner") {
                let list = words.get(at + 1).copied().unwrap_or("");
                for corner in list.split(',') {
                    if !names.contains(corner) {
                        failures.push(format!("{}: '{}': no corner '{}'", name, line, corner));
                    }
                }
            }
        }
    }
    println!("{} signoff lines", count);
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}
