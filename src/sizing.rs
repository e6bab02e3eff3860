//! Pelgrom sizing

use std::path::Path;

use crate::error::{Error, Result};

pub const COLUMNS: [&str; 8] = ["w_um", "l_um", "vgs_v", "vds_v", "samples", "mean_ua", "sigma_ua", "sigma_rel_pct"];
pub const MIN_SAMPLES: u32 = 200;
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

/// Column ranges, least excluded
const COLUMN_RANGE: [(f64, f64); 8] = [(0.0, 100.0), (0.0, 100.0), (0.0, 5.0), (0.0, 5.0), (0.0, 1e6), (0.0, 1e4), (0.0, 1e4), (0.0, 100.0)];

/// Strict tab-separated table
fn parse_table(text: &str, origin: &str, columns: &[&str], ranges: &[(f64, f64)]) -> Result<Vec<(usize, Vec<f64>)>> {
    let error = |line: usize, message: String| Error::File(origin.to_string(), format!("line {}: {}", line, message));
    let mut header_seen = false;
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = line.trim();
        if trimmed.starts_with('#') {
            continue;
        }
        if trimmed.is_empty() {
            return Err(error(number, "empty line".into()));
        }
        let fields: Vec<&str> = trimmed.split('\t').map(|field| field.trim()).collect();
        if !header_seen {
            if fields != columns {
                return Err(error(number, format!("header must be the columns {}", columns.join(" "))));
            }
            header_seen = true;
            continue;
        }
        if fields.len() != columns.len() {
            return Err(error(number, format!("{} fields, {} expected", fields.len(), columns.len())));
        }
        let mut values = Vec::with_capacity(columns.len());
        for (column, field) in fields.iter().enumerate() {
            let value: f64 = field.parse().map_err(|_| error(number, format!("{} = '{}' is not a number", columns[column], field)))?;
            let (least, greatest) = ranges[column];
            if !(value.is_finite() && value > least && value <= greatest) {
                return Err(error(number, format!("{} = {}: above {} and at most {}", columns[column], field, least, greatest)));
            }
            values.push(value);
        }
        rows.push((number, values));
    }
    if !header_seen {
        return Err(Error::File(origin.to_string(), "no header line".into()));
    }
    if rows.len() < MIN_SIZES {
        return Err(Error::File(origin.to_string(), format!("{} sizes, at least {} needed", rows.len(), MIN_SIZES)));
    }
    Ok(rows)
}

fn check_samples(origin: &str, line: usize, samples: f64) -> Result<u32> {
    if samples.fract() != 0.0 || samples < MIN_SAMPLES as f64 {
        return Err(Error::File(origin.to_string(), format!("line {}: samples = {}: a whole number of at least {}", line, samples, MIN_SAMPLES)));
    }
    Ok(samples as u32)
}

/// Strict mismatch fixture
pub fn parse_fixture(text: &str, origin: &str) -> Result<Vec<Measured>> {
    let mut out = Vec::new();
    for (line, values) in parse_table(text, origin, &COLUMNS, &COLUMN_RANGE)? {
        let [w_um, l_um, vgs_v, vds_v, samples, mean_ua, sigma_ua, sigma_rel_pct] = values[..] else { unreachable!("eight columns") };
        let samples = check_samples(origin, line, samples)?;
        let relative = 100.0 * sigma_ua / mean_ua;
        if (relative - sigma_rel_pct).abs() > 1e-3 * sigma_rel_pct + 1e-5 {
            return Err(Error::File(origin.to_string(), format!("line {}: sigma_rel_pct = {} but 100 sigma/mean = {:.6}", line, sigma_rel_pct, relative)));
        }
        out.push(Measured { w_um, l_um, vgs_v, vds_v, samples, mean_ua, sigma_ua, sigma_rel_pct });
    }
    Ok(out)
}

pub fn load_fixture(path: &Path) -> Result<Vec<Measured>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::File(path.display().to_string(), e.to_string()))?;
    parse_fixture(&text, &path.display().to_string())
}

/// Pelgrom A = sigma(I)/I * sqrt(W L) in %*um, by W/L
///
/// Averages A for each measured W/L and interpolates linearly between them, with no value outside:
/// at a fixed current the kit's threshold-only mismatch reaches the current through gm/Id, which
/// grows with W/L.
#[derive(Debug, Clone, PartialEq)]
pub struct Fit {
    /// (W/L, A), ascending in W/L
    pub by_ratio: Vec<(f64, f64)>,
    pub ratio_min: f64,
    pub ratio_max: f64,
    /// Worst relative residual
    pub worst_residual: f64,
}

impl Fit {
    pub fn a_at(&self, ratio: f64) -> Option<f64> {
        let table = &self.by_ratio;
        if !(ratio >= self.ratio_min - 1e-9 && ratio <= self.ratio_max + 1e-9) {
            return None;
        }
        if table.len() == 1 {
            return Some(table[0].1);
        }
        for pair in table.windows(2) {
            let ((ratio0, a0), (ratio1, a1)) = (pair[0], pair[1]);
            if ratio <= ratio1 + 1e-9 {
                let fraction = ((ratio - ratio0) / (ratio1 - ratio0)).clamp(0.0, 1.0);
                return Some(a0 + fraction * (a1 - a0));
            }
        }
        Some(table[table.len() - 1].1)
    }

    /// Predicted sigma(I)/I, percent
    pub fn sigma_pct(&self, w_um: f64, l_um: f64) -> Option<f64> {
        self.a_at(w_um / l_um).map(|a| a / (w_um * l_um).sqrt())
    }
}

/// A averaged per W/L
pub fn fit(points: &[Measured]) -> Result<Fit> {
    let sizes: Vec<(f64, f64, f64)> = points.iter().map(|point| (point.w_um, point.l_um, point.sigma_rel_pct)).collect();
    fit_sizes(&sizes)
}

/// Fit of (W um, L um, sigma)
fn fit_sizes(points: &[(f64, f64, f64)]) -> Result<Fit> {
    if points.len() < MIN_SIZES {
        return Err(Error::Value(format!("the mismatch fixture has {} sizes, at least {} needed", points.len(), MIN_SIZES)));
    }
    struct Group {
        ratio: f64,
        sum_a: f64,
        count: u32,
    }
    let mut groups: Vec<Group> = Vec::new();
    for &(w_um, l_um, sigma) in points {
        let ratio = w_um / l_um;
        let a = sigma * (w_um * l_um).sqrt();
        match groups.iter_mut().find(|group| (group.ratio - ratio).abs() <= 1e-6 * ratio) {
            Some(group) => {
                group.sum_a += a;
                group.count += 1;
            }
            None => groups.push(Group { ratio, sum_a: a, count: 1 }),
        }
    }
    groups.sort_by(|a, b| a.ratio.partial_cmp(&b.ratio).expect("finite ratios"));
    let by_ratio: Vec<(f64, f64)> = groups.iter().map(|group| (group.ratio, group.sum_a / group.count as f64)).collect();
    let mut fit = Fit { ratio_min: by_ratio[0].0, ratio_max: by_ratio[by_ratio.len() - 1].0, by_ratio, worst_residual: 0.0 };
    fit.worst_residual = points
        .iter()
        .map(|&(w_um, l_um, sigma)| (sigma / fit.sigma_pct(w_um, l_um).expect("a measured ratio") - 1.0).abs())
        .fold(0.0, f64::max);
    Ok(fit)
}

/// Sizing bounds, nm
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bounds {
    pub l_min_nm: i64,
    pub l_max_nm: i64,
    pub l_step_nm: i64,
    /// One finger within the unit pitch
    pub w_max_nm: i64,
    pub w_step_nm: i64,
}

pub const UNIT_BOUNDS: Bounds = Bounds { l_min_nm: 4000, l_max_nm: 8000, l_step_nm: 500, w_max_nm: 8000, w_step_nm: 10 };

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sized {
    pub w_nm: i64,
    pub l_nm: i64,
    /// Unit sigma(I)/I, percent
    pub predicted_pct: f64,
}

/// Target range, percent
pub const TARGET_PCT: (f64, f64) = (0.1, 5.0);

pub fn target_in_range(target_pct: f64) -> bool {
    target_pct >= TARGET_PCT.0 && target_pct <= TARGET_PCT.1
}

pub fn target_range() -> String {
    format!("a percentage from {} to {}", TARGET_PCT.0, TARGET_PCT.1)
}

/// Least area meeting `target_pct`, then least L
pub fn size_unit(fit: &Fit, target_pct: f64, bounds: &Bounds) -> Result<Sized> {
    if !target_in_range(target_pct) {
        return Err(Error::Value(format!("{} is not {}", target_pct, target_range())));
    }
    let mut best: Option<Sized> = None;
    let mut l = bounds.l_min_nm;
    while l <= bounds.l_max_nm {
        let l_um = l as f64 / 1000.0;
        let w_low = ((fit.ratio_min * l as f64 / bounds.w_step_nm as f64) - 1e-6).ceil() as i64 * bounds.w_step_nm;
        let w_high = (((fit.ratio_max * l as f64).min(bounds.w_max_nm as f64) / bounds.w_step_nm as f64) + 1e-6).floor() as i64 * bounds.w_step_nm;
        let mut w = w_low.max(bounds.w_step_nm);
        while w <= w_high {
            if let Some(sigma) = fit.sigma_pct(w as f64 / 1000.0, l_um) {
                if sigma <= target_pct {
                    let better = match best {
                        None => true,
                        Some(chosen) => w * l < chosen.w_nm * chosen.l_nm || (w * l == chosen.w_nm * chosen.l_nm && l < chosen.l_nm),
                    };
                    if better {
                        best = Some(Sized { w_nm: w, l_nm: l, predicted_pct: sigma });
                    }
                    // A wider W at this L only adds area
                    break;
                }
            }
            w += bounds.w_step_nm;
        }
        l += bounds.l_step_nm;
    }
    best.ok_or_else(|| {
        Error::Value(format!(
            "{} % is reached by no L from {} to {} um with W up to {} um and W/L from {:.3} to {:.3}",
            target_pct,
            bounds.l_min_nm as f64 / 1000.0,
            bounds.l_max_nm as f64 / 1000.0,
            bounds.w_max_nm as f64 / 1000.0,
            fit.ratio_min,
            fit.ratio_max
        ))
    })
}

/// Most bias replica units
pub const MAX_REPLICA: u32 = 1024;

/// Unit sigma with a replica's error in quadrature
pub fn with_replica(unit_pct: f64, replica_units: u32) -> Result<f64> {
    if replica_units == 0 || replica_units > MAX_REPLICA {
        return Err(Error::Value(format!("{} units: from 1 to {}", replica_units, MAX_REPLICA)));
    }
    Ok(unit_pct * (1.0 + 1.0 / replica_units as f64).sqrt())
}

pub fn check_tolerance(tolerance: f64) -> Result<f64> {
    if !(tolerance.is_finite() && tolerance > 0.0 && tolerance <= 1.0) {
        return Err(Error::Value(format!("{} is not a fraction above 0 and at most 1", tolerance)));
    }
    Ok(tolerance)
}

/// Relative difference, measured to predicted
pub fn compare(predicted_pct: f64, measured_pct: f64, tolerance: f64) -> Result<f64> {
    check_tolerance(tolerance)?;
    if !(predicted_pct.is_finite() && predicted_pct > 0.0 && measured_pct.is_finite() && measured_pct > 0.0) {
        return Err(Error::Value(format!("predicted {} and measured {} must both be positive", predicted_pct, measured_pct)));
    }
    let difference = measured_pct / predicted_pct - 1.0;
    if difference.abs() > tolerance {
        return Err(Error::Value(format!(
            "measured {:.4} is {:+.1} % from the predicted {:.4}, beyond {:.0} %",
            measured_pct,
            100.0 * difference,
            predicted_pct,
            100.0 * tolerance
        )));
    }
    Ok(difference)
}

/// Columns of the pair-offset fixture
pub const OFFSET_COLUMNS: [&str; 8] = ["w_um", "l_um", "id_ua", "vsg_nom_v", "samples", "mean_vsg_v", "sigma_vsg_mv", "sigma_pair_mv"];

const OFFSET_RANGE: [(f64, f64); 8] = [(0.0, 100.0), (0.0, 100.0), (0.0, 1e4), (0.0, 5.0), (0.0, 1e6), (0.0, 5.0), (0.0, 1e3), (0.0, 1e3)];

/// One pair-offset size, diode and pair sigma
#[derive(Debug, Clone, PartialEq)]
pub struct Offset {
    pub w_um: f64,
    pub l_um: f64,
    pub id_ua: f64,
    pub samples: u32,
    pub sigma_vsg_mv: f64,
    pub sigma_pair_mv: f64,
}

/// Strict pair-offset fixture
pub fn parse_offset_fixture(text: &str, origin: &str) -> Result<Vec<Offset>> {
    let mut out = Vec::new();
    for (line, values) in parse_table(text, origin, &OFFSET_COLUMNS, &OFFSET_RANGE)? {
        let [w_um, l_um, id_ua, _vsg, samples, _mean, sigma_vsg_mv, sigma_pair_mv] = values[..] else { unreachable!("eight columns") };
        let samples = check_samples(origin, line, samples)?;
        let pair = std::f64::consts::SQRT_2 * sigma_vsg_mv;
        if (pair - sigma_pair_mv).abs() > 1e-4 * sigma_pair_mv + 1e-5 {
            return Err(Error::File(origin.to_string(), format!("line {}: sigma_pair_mv = {} but sqrt(2) sigma_vsg_mv = {:.6}", line, sigma_pair_mv, pair)));
        }
        out.push(Offset { w_um, l_um, id_ua, samples, sigma_vsg_mv, sigma_pair_mv });
    }
    Ok(out)
}

pub fn load_offset_fixture(path: &Path) -> Result<Vec<Offset>> {
    let text = std::fs::read_to_string(path).map_err(|e| Error::File(path.display().to_string(), e.to_string()))?;
    parse_offset_fixture(&text, &path.display().to_string())
}

/// Pair offset A in mV*um
pub fn fit_offset(points: &[Offset]) -> Result<Fit> {
    let sizes: Vec<(f64, f64, f64)> = points.iter().map(|point| (point.w_um, point.l_um, point.sigma_pair_mv)).collect();
    fit_sizes(&sizes)
}

/// Pair offset sigma, mV
pub fn pair_offset_mv(fit: &Fit, w_um: f64, l_um: f64) -> Result<f64> {
    fit.sigma_pct(w_um, l_um).ok_or_else(|| {
        Error::Value(format!("W/L {:.3} lies outside the measured {:.3} to {:.3}", w_um / l_um, fit.ratio_min, fit.ratio_max))
    })
}

/// Mirror ratio sigma, percent
pub fn mirror_ratio_pct(fit: &Fit, w_unit_um: f64, l_um: f64, input_units: u32, output_units: u32) -> Result<f64> {
    if input_units == 0 || output_units == 0 {
        return Err(Error::Value(format!("{}:{}: each device needs a unit", input_units, output_units)));
    }
    let unit = fit.sigma_pct(w_unit_um, l_um).ok_or_else(|| {
        Error::Value(format!("W/L {:.3} lies outside the measured {:.3} to {:.3}", w_unit_um / l_um, fit.ratio_min, fit.ratio_max))
    })?;
    Ok(unit * (1.0 / input_units as f64 + 1.0 / output_units as f64).sqrt())
}

/// Row figure from a `signoff run` report.json or `signoff sim` text
pub fn read_row_figure(path: &Path, row: &str) -> Result<f64> {
    let origin = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::File(origin.clone(), e.to_string()))?;
    let value = if origin.ends_with(".json") {
        let StrictJson(report) = serde_json::from_str(&text).map_err(|e| Error::File(origin.clone(), format!("not JSON: {}", e)))?;
        let key = format!("spec.{}", row);
        report
            .get("figures")
            .and_then(|figures| figures.get(&key))
            .and_then(|value| value.as_f64())
            .ok_or_else(|| Error::File(origin.clone(), format!("no number for figure {}: the run left the row out (signoff run --only, or a bench that failed); make signoff writes a whole report", key)))?
    } else {
        let head = format!("row {},", row);
        let lines: Vec<&str> = text.lines().filter(|line| line.trim_start().starts_with(&head)).collect();
        if lines.len() != 1 {
            return Err(Error::File(origin.clone(), format!("{} lines for row {}, one expected", lines.len(), row)));
        }
        let after = lines[0].split_once(':').map(|parts| parts.1.trim()).unwrap_or("");
        let number = after.split_whitespace().next().unwrap_or("");
        number.parse::<f64>().map_err(|_| Error::File(origin.clone(), format!("row {}: '{}' is not a number", row, number)))?
    };
    if !(value.is_finite() && value > 0.0) {
        return Err(Error::File(origin, format!("row {}: {} is not positive", row, value)));
    }
    Ok(value)
}

/// JSON refusing repeated keys
struct StrictJson(serde_json::Value);

impl<'de> serde::Deserialize<'de> for StrictJson {
    fn deserialize<D: serde::Deserializer<'de>>(deserializer: D) -> std::result::Result<Self, D::Error> {
        deserializer.deserialize_any(StrictVisitor)
    }
}

struct StrictVisitor;

impl<'de> serde::de::Visitor<'de> for StrictVisitor {
    type Value = StrictJson;

    fn expecting(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        f.write_str("JSON")
    }

    fn visit_bool<E>(self, value: bool) -> std::result::Result<StrictJson, E> {
        Ok(StrictJson(value.into()))
    }

    fn visit_i64<E>(self, value: i64) -> std::result::Result<StrictJson, E> {
        Ok(StrictJson(value.into()))
    }

    fn visit_u64<E>(self, value: u64) -> std::result::Result<StrictJson, E> {
        Ok(StrictJson(value.into()))
    }

    fn visit_f64<E>(self, value: f64) -> std::result::Result<StrictJson, E> {
        Ok(StrictJson(value.into()))
    }

    fn visit_str<E>(self, value: &str) -> std::result::Result<StrictJson, E> {
        Ok(StrictJson(value.into()))
    }

    fn visit_unit<E>(self) -> std::result::Result<StrictJson, E> {
        Ok(StrictJson(serde_json::Value::Null))
    }

    fn visit_seq<A: serde::de::SeqAccess<'de>>(self, mut sequence: A) -> std::result::Result<StrictJson, A::Error> {
        let mut items = Vec::new();
        while let Some(StrictJson(item)) = sequence.next_element()? {
            items.push(item);
        }
        Ok(StrictJson(serde_json::Value::Array(items)))
    }

    fn visit_map<A: serde::de::MapAccess<'de>>(self, mut map: A) -> std::result::Result<StrictJson, A::Error> {
        let mut object = serde_json::Map::new();
        while let Some(key) = map.next_key::<String>()? {
            let StrictJson(value) = map.next_value()?;
            if object.insert(key.clone(), value).is_some() {
                return Err(serde::de::Error::custom(format!("key {} appears twice", key)));
            }
        }
        Ok(StrictJson(serde_json::Value::Object(object)))
    }
}

/// Row sigma/mean in percent
pub fn read_sigma_pct(path: &Path, row: &str) -> Result<f64> {
    Ok(100.0 * read_row_figure(path, row)?)
}
