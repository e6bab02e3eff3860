//! Pelgrom sizing of the unit current source (architecture 2.1, design-review R2).
//!
//! The kit's current-mismatch coefficient at the unit's operating point is measured by
//! sizing/measure_mismatch.sh, which writes the fixture sizing/nfet_01v8_mismatch.tsv: for each
//! drawn size, sigma(I)/I over at least 200 mismatch samples at the same drain current. Pelgrom's
//! law sigma(I)/I = A / sqrt(W L) is fitted through the origin, and M1 is sized for the target:
//! W L = (A / target)^2, at the least allowed L whose W keeps the aspect ratio W/L inside the
//! range that the fixture measured (A depends on the inversion level, so it is not used outside
//! the aspect ratios it was measured at) and under the widest W the array pitch takes.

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

/// Pelgrom coefficient and the range it was measured over.
#[derive(Debug, Clone, PartialEq)]
pub struct Fit {
    /// A in %*um: sigma(I)/I [%] = A / sqrt(W L [um2]).
    pub a_pct_um: f64,
    /// Least and greatest W/L of the measured sizes.
    pub ratio_min: f64,
    pub ratio_max: f64,
    /// Largest relative distance of a measured point from the fitted line.
    pub worst_residual: f64,
}

/// Least-squares fit of sigma = A x, x = 1/sqrt(WL), through the origin.
pub fn fit(points: &[Measured]) -> Result<Fit> {
    if points.len() < MIN_SIZES {
        return Err(Error::Arg("mismatch fixture".into(), format!("{} sizes, at least {} needed", points.len(), MIN_SIZES)));
    }
    let (mut sxy, mut sxx) = (0.0, 0.0);
    for p in points {
        let x = 1.0 / (p.w_um * p.l_um).sqrt();
        sxy += x * p.sigma_rel_pct;
        sxx += x * x;
    }
    let a = sxy / sxx;
    let ratios = points.iter().map(|p| p.w_um / p.l_um);
    let ratio_min = ratios.clone().fold(f64::INFINITY, f64::min);
    let ratio_max = ratios.fold(f64::NEG_INFINITY, f64::max);
    let worst_residual = points
        .iter()
        .map(|p| (p.sigma_rel_pct / (a / (p.w_um * p.l_um).sqrt()) - 1.0).abs())
        .fold(0.0, f64::max);
    Ok(Fit { a_pct_um: a, ratio_min, ratio_max, worst_residual })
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
    /// W is rounded up to this step, nm.
    pub w_step_nm: i64,
}

/// The bounds of the unit source: L from 4 to 8 um in 0.5 um steps, W up to 8 um, W on a 10 nm
/// step.
pub const UNIT_BOUNDS: Bounds = Bounds { l_min_nm: 4000, l_max_nm: 8000, l_step_nm: 500, w_max_nm: 8000, w_step_nm: 10 };

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sized {
    pub w_nm: i64,
    pub l_nm: i64,
    /// sigma(I)/I of one unit, %, that the fit predicts for the drawn W and L.
    pub predicted_pct: f64,
}

/// Sizes M1 for `target_pct` = sigma(I)/I in percent. Fails, naming the area it needed, if no
/// allowed L reaches the target inside the bounds and the measured aspect ratios.
pub fn size_unit(fit: &Fit, target_pct: f64, b: &Bounds) -> Result<Sized> {
    if !(target_pct.is_finite() && target_pct > 0.0) {
        return Err(Error::Arg("--sigma-pct".into(), format!("{} is not a positive percentage", target_pct)));
    }
    let wl = (fit.a_pct_um / target_pct).powi(2); // um2
    let mut l = b.l_min_nm;
    while l <= b.l_max_nm {
        let w_um = wl / (l as f64 / 1000.0);
        let w = ((w_um * 1000.0 / b.w_step_nm as f64).ceil() as i64) * b.w_step_nm;
        let ratio = w as f64 / l as f64;
        if w <= b.w_max_nm && ratio >= fit.ratio_min - 1e-9 && ratio <= fit.ratio_max + 1e-9 {
            let predicted_pct = fit.a_pct_um / ((w as f64 / 1000.0) * (l as f64 / 1000.0)).sqrt();
            return Ok(Sized { w_nm: w, l_nm: l, predicted_pct });
        }
        l += b.l_step_nm;
    }
    Err(Error::Arg(
        "--sigma-pct".into(),
        format!(
            "{} % needs W L = {:.2} um2, which no L from {} to {} um reaches with W up to {} um and W/L from {:.3} to {:.3}",
            target_pct,
            wl,
            b.l_min_nm as f64 / 1000.0,
            b.l_max_nm as f64 / 1000.0,
            b.w_max_nm as f64 / 1000.0,
            fit.ratio_min,
            fit.ratio_max
        ),
    ))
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
