//! Pelgrom sizing of the unit current source (architecture 2.1, design-review R2).
//!
//! The kit's current-mismatch coefficient at the unit's operating point is measured by
//! sizing/measure_mismatch.sh, which writes the fixture sizing/nfet_01v8_mismatch.tsv: for each
//! drawn size, sigma(I)/I over at least 200 mismatch samples at the same drain current (4 uA,
//! Vds 0.3 V). Pelgrom's law sigma(I)/I = A / sqrt(W L) holds at a fixed aspect ratio; A itself
//! grows with W/L at a fixed current (see [`Fit`]). M1 is sized as the least-area W x L whose
//! predicted sigma meets the target, inside the measured W/L range and the array's bounds.

use std::path::Path;

use crate::error::{Error, Result};

/// The columns of the fixture, in order.
pub const COLUMNS: [&str; 8] = ["w_um", "l_um", "vgs_v", "vds_v", "samples", "mean_ua", "sigma_ua", "sigma_rel_pct"];
/// Least samples a size must have.
pub const MIN_SAMPLES: u32 = 200;
/// Least sizes the fit takes.
pub const MIN_SIZES: usize = 4;

#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub w_um: f64,
    pub l_um: f64,
    pub vgs_v: f64,
    pub vds_v: f64,
    pub samples: u32,
    pub mean_ua: f64,
    pub sigma_ua: f64,
    pub sigma_rel_pct: f64,
}

/// Parses the fixture text strictly: comment lines start with '#'; then the header line with
/// exactly [`COLUMNS`]; then one row per size. Any other line, a missing or extra field, a number
/// that does not parse or is not positive, a sample count under [`MIN_SAMPLES`], a relative sigma
/// that disagrees with sigma/mean, or fewer than [`MIN_SIZES`] rows is an error.
pub fn parse_fixture(text: &str, origin: &str) -> Result<Vec<Measured>> {
    let err = |line: usize, m: String| Error::File(origin.to_string(), format!("line {}: {}", line, m));
    let mut header_seen = false;
    let mut rows = Vec::new();
    for (i, line) in text.lines().enumerate() {
        let n = i + 1;
        let t = line.trim();
        if t.starts_with('#') {
            continue;
        }
        if t.is_empty() {
            return Err(err(n, "empty line".into()));
        }
        let f: Vec<&str> = t.split('\t').map(|s| s.trim()).collect();
        if !header_seen {
            if f != COLUMNS {
                return Err(err(n, format!("header must be the columns {}", COLUMNS.join(" "))));
            }
            header_seen = true;
            continue;
        }
        if f.len() != COLUMNS.len() {
            return Err(err(n, format!("{} fields, {} expected", f.len(), COLUMNS.len())));
        }
        let mut v = [0.0f64; 8];
        for (k, s) in f.iter().enumerate() {
            let x: f64 = s.parse().map_err(|_| err(n, format!("{} = '{}' is not a number", COLUMNS[k], s)))?;
            if !x.is_finite() || x <= 0.0 {
                return Err(err(n, format!("{} = {} must be positive", COLUMNS[k], s)));
            }
            v[k] = x;
        }
        if v[4].fract() != 0.0 || v[4] < MIN_SAMPLES as f64 {
            return Err(err(n, format!("samples = {}: a whole number of at least {}", f[4], MIN_SAMPLES)));
        }
        let rel = 100.0 * v[6] / v[5];
        if (rel - v[7]).abs() > 1e-3 * v[7].max(1e-9) + 1e-5 {
            return Err(err(n, format!("sigma_rel_pct = {} but 100 sigma/mean = {:.6}", f[7], rel)));
        }
        rows.push(Measured { w_um: v[0], l_um: v[1], vgs_v: v[2], vds_v: v[3], samples: v[4] as u32, mean_ua: v[5], sigma_ua: v[6], sigma_rel_pct: v[7] });
    }
    if !header_seen {
        return Err(Error::File(origin.to_string(), "no header line".into()));
    }
    if rows.len() < MIN_SIZES {
        return Err(Error::File(origin.to_string(), format!("{} sizes, at least {} needed", rows.len(), MIN_SIZES)));
    }
    Ok(rows)
}

pub fn load_fixture(path: &Path) -> Result<Vec<Measured>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::File(path.display().to_string(), e.to_string()))?;
    parse_fixture(&text, &path.display().to_string())
}

/// The Pelgrom coefficient A = sigma(I)/I * sqrt(W L), in %*um, as a function of the aspect
/// ratio W/L. At a fixed drain current the kit's threshold mismatch turns into current mismatch
/// through gm/Id, which grows with W/L (weak inversion), so one A does not hold for every shape:
/// the fixture's sizes are grouped by W/L, A is averaged in each group, and A between groups is
/// interpolated linearly. Outside the measured W/L range A is not known.
#[derive(Debug, Clone, PartialEq)]
pub struct Fit {
    /// (W/L, A in %*um), ascending in W/L, one entry per distinct W/L.
    pub by_ratio: Vec<(f64, f64)>,
    /// Least and greatest W/L of the measured sizes.
    pub ratio_min: f64,
    pub ratio_max: f64,
    /// Largest relative distance of a measured sigma from the fit's prediction for its size.
    pub worst_residual: f64,
}

impl Fit {
    /// A at aspect ratio `r`, or None outside the measured range.
    pub fn a_at(&self, r: f64) -> Option<f64> {
        let t = &self.by_ratio;
        if !(r >= self.ratio_min - 1e-9 && r <= self.ratio_max + 1e-9) {
            return None;
        }
        if t.len() == 1 {
            return Some(t[0].1);
        }
        for k in 0..t.len() - 1 {
            let ((r0, a0), (r1, a1)) = (t[k], t[k + 1]);
            if r <= r1 + 1e-9 {
                let f = ((r - r0) / (r1 - r0)).clamp(0.0, 1.0);
                return Some(a0 + f * (a1 - a0));
            }
        }
        Some(t[t.len() - 1].1)
    }

    /// Predicted sigma(I)/I in percent of a W x L um device, or None outside the measured W/L.
    pub fn sigma_pct(&self, w_um: f64, l_um: f64) -> Option<f64> {
        self.a_at(w_um / l_um).map(|a| a / (w_um * l_um).sqrt())
    }
}

/// Groups the measured sizes by W/L (ratios equal within 1e-6) and averages A in each group.
pub fn fit(points: &[Measured]) -> Result<Fit> {
    if points.len() < MIN_SIZES {
        return Err(Error::Arg("mismatch fixture".into(), format!("{} sizes, at least {} needed", points.len(), MIN_SIZES)));
    }
    let mut groups: Vec<(f64, f64, u32)> = Vec::new(); // (ratio, sum of A, count)
    for p in points {
        let r = p.w_um / p.l_um;
        let a = p.sigma_rel_pct * (p.w_um * p.l_um).sqrt();
        match groups.iter_mut().find(|g| (g.0 - r).abs() <= 1e-6 * r) {
            Some(g) => {
                g.1 += a;
                g.2 += 1;
            }
            None => groups.push((r, a, 1)),
        }
    }
    groups.sort_by(|x, y| x.0.partial_cmp(&y.0).expect("finite ratios"));
    let by_ratio: Vec<(f64, f64)> = groups.iter().map(|g| (g.0, g.1 / g.2 as f64)).collect();
    let mut f = Fit { ratio_min: by_ratio[0].0, ratio_max: by_ratio[by_ratio.len() - 1].0, by_ratio, worst_residual: 0.0 };
    f.worst_residual = points
        .iter()
        .map(|p| (p.sigma_rel_pct / f.sigma_pct(p.w_um, p.l_um).expect("a measured ratio") - 1.0).abs())
        .fold(0.0, f64::max);
    Ok(f)
}

/// What the sizing may choose.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bounds {
    /// Least L (design-review R2: at least 4 um) and greatest L, and the step between, nm.
    pub l_min_nm: i64,
    pub l_max_nm: i64,
    pub l_step_nm: i64,
    /// Widest W (one finger; the array's unit pitch), nm.
    pub w_max_nm: i64,
    /// W is chosen on this step, nm.
    pub w_step_nm: i64,
}

/// The bounds of the unit source: L from 4 to 8 um in 0.5 um steps, W up to 8 um on a 10 nm step.
pub const UNIT_BOUNDS: Bounds = Bounds { l_min_nm: 4000, l_max_nm: 8000, l_step_nm: 500, w_max_nm: 8000, w_step_nm: 10 };

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sized {
    pub w_nm: i64,
    pub l_nm: i64,
    /// sigma(I)/I of one unit, %, that the fit predicts for the drawn W and L.
    pub predicted_pct: f64,
}

/// Sizes M1 for `target_pct` = sigma(I)/I in percent: of every W and L on the bounds' steps whose
/// W/L lies in the measured range and whose predicted sigma meets the target, the one of least
/// area W L; of equal areas, the least L. Fails, naming what it searched, if none meets it.
pub fn size_unit(fit: &Fit, target_pct: f64, b: &Bounds) -> Result<Sized> {
    if !(target_pct.is_finite() && target_pct > 0.0) {
        return Err(Error::Arg("--sigma-pct".into(), format!("{} is not a positive percentage", target_pct)));
    }
    let mut best: Option<Sized> = None;
    let mut l = b.l_min_nm;
    while l <= b.l_max_nm {
        let lu = l as f64 / 1000.0;
        let w_lo = ((fit.ratio_min * l as f64 / b.w_step_nm as f64) - 1e-6).ceil() as i64 * b.w_step_nm;
        let w_hi = (((fit.ratio_max * l as f64).min(b.w_max_nm as f64) / b.w_step_nm as f64) + 1e-6).floor() as i64 * b.w_step_nm;
        let mut w = w_lo.max(b.w_step_nm);
        while w <= w_hi {
            let wu = w as f64 / 1000.0;
            if let Some(s) = fit.sigma_pct(wu, lu) {
                if s <= target_pct {
                    let better = match best {
                        None => true,
                        Some(z) => w * l < z.w_nm * z.l_nm || (w * l == z.w_nm * z.l_nm && l < z.l_nm),
                    };
                    if better {
                        best = Some(Sized { w_nm: w, l_nm: l, predicted_pct: s });
                    }
                    break; // a wider W at this L only adds area
                }
            }
            w += b.w_step_nm;
        }
        l += b.l_step_nm;
    }
    best.ok_or_else(|| {
        Error::Arg(
            "--sigma-pct".into(),
            format!(
                "{} % is reached by no L from {} to {} um with W up to {} um and W/L from {:.3} to {:.3}",
                target_pct,
                b.l_min_nm as f64 / 1000.0,
                b.l_max_nm as f64 / 1000.0,
                b.w_max_nm as f64 / 1000.0,
                fit.ratio_min,
                fit.ratio_max
            ),
        )
    })
}

/// sigma/mean that a bench biased from a replica of `replica_units` units reads, from the
/// unit's own: the replica's error adds in quadrature with its sigma divided by sqrt(units).
pub fn with_replica(unit_pct: f64, replica_units: u32) -> f64 {
    unit_pct * (1.0 + 1.0 / replica_units as f64).sqrt()
}

/// Compares a measured sigma with the prediction: Ok(relative difference) within `tol`, else an
/// error giving both.
pub fn compare(predicted_pct: f64, measured_pct: f64, tol: f64) -> Result<f64> {
    if !(predicted_pct.is_finite() && predicted_pct > 0.0 && measured_pct.is_finite() && measured_pct > 0.0) {
        return Err(Error::Arg("sigma".into(), format!("predicted {} and measured {} must both be positive", predicted_pct, measured_pct)));
    }
    let d = measured_pct / predicted_pct - 1.0;
    if d.abs() > tol {
        return Err(Error::Arg(
            "sigma".into(),
            format!("measured {:.4} % is {:+.1} % from the predicted {:.4} %, beyond {:.0} %", measured_pct, 100.0 * d, predicted_pct, 100.0 * tol),
        ));
    }
    Ok(d)
}

/// Reads the sigma/mean figure of spec row `row` (a fraction, as signoff's statistic
/// "sigma/mean" gives it) from signoff's output: a report.json of `signoff run` (its top-level
/// figure `spec.ROW`) or the text that `signoff sim --samples N` printed (its one line
/// `row ROW, WORD: NUMBER ...`). A missing file, a missing or repeated figure or a value that is
/// not a positive number is an error. Returns percent.
pub fn read_sigma_pct(path: &Path, row: &str) -> Result<f64> {
    let p = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::File(p.clone(), e.to_string()))?;
    let frac = if p.ends_with(".json") {
        let v: serde_json::Value = serde_json::from_str(&text).map_err(|e| Error::File(p.clone(), format!("not JSON: {}", e)))?;
        let key = format!("spec.{}", row);
        v.get("figures")
            .and_then(|f| f.get(&key))
            .and_then(|x| x.as_f64())
            .ok_or_else(|| Error::File(p.clone(), format!("no number for figure {}", key)))?
    } else {
        let head = format!("row {},", row);
        let lines: Vec<&str> = text.lines().filter(|l| l.trim_start().starts_with(&head)).collect();
        if lines.len() != 1 {
            return Err(Error::File(p.clone(), format!("{} lines for row {}, one expected", lines.len(), row)));
        }
        let after = lines[0].split_once(':').map(|x| x.1.trim()).unwrap_or("");
        let num = after.split_whitespace().next().unwrap_or("");
        num.parse::<f64>().map_err(|_| Error::File(p.clone(), format!("row {}: '{}' is not a number", row, num)))?
    };
    if !(frac.is_finite() && frac > 0.0) {
        return Err(Error::File(p, format!("row {}: sigma/mean {} is not positive", row, frac)));
    }
    Ok(100.0 * frac)
}
