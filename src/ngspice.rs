//! Running ngspice for the project's own measurements: one process per run, one thread, its own
//! folder, and strict reading of the `name = value` lines a deck prints.

use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

use crate::error::{Error, Result};

/// Reads `name = value` lines for each of `names` from ngspice's output. Each name must appear
/// exactly once with a finite number; a line that starts with one of the names but does not
/// parse, or an ngspice error line, is an error (never a zero or a skip).
pub fn parse_values(text: &str, names: &[&str]) -> Result<BTreeMap<String, f64>> {
    let mut out = BTreeMap::new();
    for line in text.lines() {
        let t = line.trim();
        let low = t.to_ascii_lowercase();
        if low.starts_with("error") || low.contains("fatal") || low.contains("simulation(s) aborted") {
            return Err(Error::Sim(format!("ngspice reported: {}", t)));
        }
        let Some((lhs, rhs)) = t.split_once('=') else { continue };
        let name = lhs.trim();
        if !names.contains(&name) {
            continue;
        }
        let v: f64 = rhs
            .trim()
            .parse()
            .map_err(|_| Error::Sim(format!("line '{}': the value of {} is not a number", t, name)))?;
        if !v.is_finite() {
            return Err(Error::Sim(format!("{} = {} is not finite", name, v)));
        }
        if out.insert(name.to_string(), v).is_some() {
            return Err(Error::Sim(format!("{} is printed twice", name)));
        }
    }
    for n in names {
        if !out.contains_key(*n) {
            return Err(Error::Sim(format!("{} was not printed", n)));
        }
    }
    Ok(out)
}

/// Runs `ngspice -b deck.sp` in `dir` (which must exist and hold the deck) with one thread, and
/// reads `names` from its standard output. A missing ngspice, a non-zero exit or a missing value
/// is an error.
pub fn run(dir: &Path, deck: &str, names: &[&str]) -> Result<BTreeMap<String, f64>> {
    std::fs::write(dir.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        .map_err(|e| Error::File(dir.display().to_string(), e.to_string()))?;
    let out = Command::new("ngspice")
        .arg("-b")
        .arg(deck)
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| Error::Sim(format!("ngspice could not be started: {}", e)))?;
    let text = String::from_utf8_lossy(&out.stdout).to_string();
    if !out.status.success() {
        return Err(Error::Sim(format!("ngspice exited with {} on {}", out.status, deck)));
    }
    parse_values(&text, names)
}
