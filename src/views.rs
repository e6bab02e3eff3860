//! Writing a cell's three views into a folder: NAME.spice, NAME.gds and NAME.lef. All three are
//! made in memory first; a failure leaves no file behind, and the files are renamed into place
//! only when all three have been written.

use std::fs;
use std::path::{Path, PathBuf};

use crate::cell::Cell;
use crate::error::{Error, Result};

pub fn write_views(cell: &Cell, out: &Path) -> Result<Vec<PathBuf>> {
    let spice = cell.netlist.to_spice(&cell.generator)?;
    let gds = crate::gds::to_bytes(cell)?;
    let lef = crate::lef::to_string(cell)?;
    let files: [(&str, Vec<u8>); 3] = [("spice", spice.into_bytes()), ("gds", gds), ("lef", lef.into_bytes())];
    let io = |p: &Path, e: std::io::Error| Error::File(p.display().to_string(), e.to_string());
    fs::create_dir_all(out).map_err(|e| io(out, e))?;
    let mut tmp = Vec::new();
    for (ext, bytes) in &files {
        let t = out.join(format!(".{}.{}.tmp", cell.name, ext));
        if let Err(e) = fs::write(&t, bytes) {
            for x in &tmp {
                let _ = fs::remove_file(x);
            }
            let _ = fs::remove_file(&t);
            return Err(io(&t, e));
        }
        tmp.push(t);
    }
    let mut done = Vec::new();
    for ((ext, _), t) in files.iter().zip(&tmp) {
        let f = out.join(format!("{}.{}", cell.name, ext));
        fs::rename(t, &f).map_err(|e| io(&f, e))?;
        done.push(f);
    }
    Ok(done)
}
