//! ngspice runner

use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

use crate::error::{Error, Result};

/// Printed values of `names`
pub fn parse_values(text: &str, names: &[&str]) -> Result<BTreeMap<String, f64>> {
    let mut out = BTreeMap::new();
    for line in text.lines() {
        let trimmed = line.trim();
        let low = trimmed.to_ascii_lowercase();
        if low.starts_with("error") || low.contains("fatal") || low.contains("simulation(s) aborted") {
            return Err(Error::Sim(format!("ngspice reported: {}", trimmed)));
        }
        let Some((left, right)) = trimmed.split_once('=') else { continue };
        let name = left.trim();
        if !names.contains(&name) {
            continue;
        }
        let value: f64 = right
            .trim()
            .parse()
            .map_err(|_| Error::Sim(format!("line '{}': the value of {} is not a number", trimmed, name)))?;
        if !value.is_finite() {
            return Err(Error::Sim(format!("{} = {} is not finite", name, value)));
        }
        if out.insert(name.to_string(), value).is_some() {
            return Err(Error::Sim(format!("{} is printed twice", name)));
        }
    }
    for name in names {
        if !out.contains_key(*name) {
            return Err(Error::Sim(format!("{} was not printed", name)));
        }
    }
    Ok(out)
}

/// Batch run on one thread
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
