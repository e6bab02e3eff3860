//! Writing a cell's views

use std::fs;
use std::path::{Path, PathBuf};

use crate::cell::Cell;
use crate::error::{Error, Result};

/// Writes the SPICE, GDS and LEF views and any design values, all or none
pub fn write_views(cell: &Cell, out: &Path) -> Result<Vec<PathBuf>> {
    // Views and file names
    let spice = cell.netlist.to_spice(&cell.generator)?;
    let gds = crate::gds::to_bytes(cell)?;
    let lef = crate::lef::to_string(cell)?;
    let mut views: Vec<(&str, Vec<u8>)> = vec![("spice", spice.into_bytes()), ("gds", gds), ("lef", lef.into_bytes())];
    if let Some(design) = &cell.design {
        views.push(("design.spice", design.clone().into_bytes()));
    }
    let io_error = |path: &Path, e: std::io::Error| Error::File(path.display().to_string(), e.to_string());
    let targets: Vec<PathBuf> = views.iter().map(|(extension, _)| out.join(format!("{}.{}", cell.name, extension))).collect();
    let temporaries: Vec<PathBuf> = views.iter().map(|(extension, _)| out.join(format!(".{}.{}.tmp", cell.name, extension))).collect();

    // Target checks
    if out.exists() && !out.is_dir() {
        return Err(Error::File(out.display().to_string(), "is not a folder".into()));
    }
    for path in targets.iter().chain(&temporaries) {
        if let Ok(meta) = fs::symlink_metadata(path) {
            if !meta.is_file() {
                return Err(Error::File(path.display().to_string(), "is in the way and is not a file".into()));
            }
        }
    }
    let created = created_folders(out);
    fs::create_dir_all(out).map_err(|e| io_error(out, e))?;

    // Temporary files
    let remove_all = |paths: &[PathBuf]| {
        for path in paths {
            let _ = fs::remove_file(path);
        }
        remove_folders(&created);
    };
    for ((_, bytes), temporary) in views.iter().zip(&temporaries) {
        if let Err(e) = fs::write(temporary, bytes) {
            remove_all(&temporaries);
            return Err(Error::File(out.display().to_string(), format!("cannot write into it: {}", e)));
        }
    }

    // Move into place
    for (index, (temporary, target)) in temporaries.iter().zip(&targets).enumerate() {
        if let Err(e) = fs::rename(temporary, target) {
            remove_all(&temporaries);
            remove_all(&targets[..index]);
            return Err(io_error(target, e));
        }
    }
    Ok(targets)
}

// Folders that create_dir_all would make, deepest first
fn created_folders(out: &Path) -> Vec<PathBuf> {
    out.ancestors().take_while(|folder| !folder.as_os_str().is_empty() && !folder.exists()).map(Path::to_path_buf).collect()
}

// Remove only folders left empty
fn remove_folders(folders: &[PathBuf]) {
    for folder in folders {
        let _ = fs::remove_dir(folder);
    }
}
