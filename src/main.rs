//! eisen-loom command line

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use eisen_loom::cell::Cell;
use eisen_loom::error::{arg, Error, Result};
use eisen_loom::geom::{self, nm, um, GRID_NM};
use eisen_loom::prim::isrc::{self, IsrcSize};
use eisen_loom::prim::logic;
use eisen_loom::dac::{dig, otrim};
use eisen_loom::prim::matched;
use eisen_loom::prim::mim::{self, MimSpec};
use eisen_loom::prim::mirror::{self, Mirror};
use eisen_loom::prim::mos;
use eisen_loom::prim::pair::{self, Pair};
use eisen_loom::prim::pattern::{self, Pattern};
use eisen_loom::prim::ring::RingKind;
use eisen_loom::prim::string::{self, StringSpec, Unit};
use eisen_loom::tiler::array::unary_array;
use eisen_loom::tiler::order::{self, Order};
use eisen_loom::tiler::study::{self, GRADIENTS};
use eisen_loom::passive::{Corner, Spread};
use eisen_loom::{sizing, tech, views};

// Take numbers as text, so a refusal names its range and a leading minus is no flag

#[derive(Parser)]
#[command(name = "eisen-loom", version, about = "Layout compiler for the SKY130 open kit")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Primitives of the library
    Prim {
        #[command(subcommand)]
        primitive: Primitive,
    },
    /// Arrays of unit cells
    Array {
        #[command(subcommand)]
        command: ArrayCommand,
    },
    /// Cells of txdac8
    Dac {
        #[command(subcommand)]
        command: DacCommand,
    },
    /// Pelgrom sizing of the unit current source
    Sizing {
        #[command(subcommand)]
        command: SizingCommand,
    },
    /// Stimulus and post steps of the benches
    Bench {
        #[command(subcommand)]
        command: BenchCommand,
    },
}

#[derive(clap::Args)]
struct KitArgs {
    /// Process kit
    #[arg(long, default_value = "sky130")]
    kit: String,
    /// Device of the kit
    #[arg(long, default_value = "nfet_01v8")]
    dev: String,
}

#[derive(clap::Args)]
struct SizeArgs {
    /// Measured mismatch fixture
    #[arg(long, default_value = "sizing/nfet_01v8_mismatch.tsv")]
    mismatch: PathBuf,
    /// Target sigma(I)/I of one unit, percent
    #[arg(long, default_value = "0.7", allow_negative_numbers = true)]
    sigma_pct: String,
}

#[derive(Subcommand)]
enum Primitive {
    /// isrc_cas, the cascoded unit current source (ports out vbn vcn vss)
    Isrc {
        #[command(flatten)]
        kit: KitArgs,
        #[command(flatten)]
        size: SizeArgs,
        /// Cascode length, um
        #[arg(long, default_value = "1.0", allow_negative_numbers = true)]
        l2: String,
        /// Copies abutted in ROWSxCOLUMNS, as the cell isrc_cas_ROWSxCOLUMNS
        #[arg(long, allow_hyphen_values = true)]
        tile: Option<String>,
        /// Output folder (default build/NAME)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// A multi-finger transistor with a tap (ports d g s b)
    Mos {
        #[command(flatten)]
        kit: KitArgs,
        /// Width of one finger, um
        #[arg(long, allow_negative_numbers = true)]
        w: String,
        /// Length, um
        #[arg(long, allow_negative_numbers = true)]
        l: String,
        /// Fingers
        #[arg(long, default_value = "1", allow_negative_numbers = true)]
        nf: String,
        /// Cell name
        #[arg(long, default_value = "mos")]
        name: String,
        /// Guard ring on b: p for nfet_01v8, n for pfet_01v8
        #[arg(long)]
        ring: Option<String>,
        /// Output folder (default build/NAME)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// A ratioed current mirror of two-finger units (ports in, out, and vss or vdd)
    Mirror {
        #[command(flatten)]
        kit: KitArgs,
        /// Units of the input and the output device, M:N
        #[arg(long, allow_hyphen_values = true)]
        ratio: String,
        #[command(flatten)]
        rows: RowArgs,
        /// Width of one finger, um
        #[arg(long, default_value = "3", allow_negative_numbers = true)]
        w: String,
        /// Length, um
        #[arg(long, default_value = "12", allow_negative_numbers = true)]
        l: String,
        /// Cell name (default mirror_MtoN)
        #[arg(long)]
        name: Option<String>,
        /// Output folder (default build/NAME)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// A matched pair of two-finger units (ports da db ga gb s b)
    Pair {
        #[command(flatten)]
        kit: KitArgs,
        /// Units of each device
        #[arg(long, default_value = "4", allow_negative_numbers = true)]
        units: String,
        #[command(flatten)]
        rows: RowArgs,
        /// Width of one finger, um
        #[arg(long, default_value = "4", allow_negative_numbers = true)]
        w: String,
        /// Length, um
        #[arg(long, default_value = "2", allow_negative_numbers = true)]
        l: String,
        /// Cell name
        #[arg(long, default_value = "pair")]
        name: String,
        /// Output folder (default build/NAME)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// A res_high_po string of equal units: taps one unit apart over a base (ports tN ... t0, bot, vss)
    String {
        /// Process kit
        #[arg(long, default_value = "sky130")]
        kit: String,
        /// Device of the kit
        #[arg(long, default_value = "res_high_po")]
        dev: String,
        /// Taps, one unit apart
        #[arg(long, allow_negative_numbers = true)]
        taps: String,
        /// Units under the lowest tap
        #[arg(long, default_value = "0", allow_negative_numbers = true)]
        base: String,
        /// Width of a unit, um: 0.35 or 0.69
        #[arg(long, default_value = "0.35", allow_negative_numbers = true)]
        w: String,
        /// Body length of a unit, um
        #[arg(long, default_value = "1", allow_negative_numbers = true)]
        l: String,
        /// Units in a row, odd (default: the tapped units, made odd)
        #[arg(long, allow_negative_numbers = true)]
        cols: Option<String>,
        /// Cell name (default stringTAPS, or stringTAPS_baseBASE)
        #[arg(long)]
        name: Option<String>,
        /// Output folder (default build/NAME)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// A logic cell on one row with vdd and vss rails: inv1, inv2, inv4, nand2, nor2, tg, cap1 or dff
    Logic {
        /// Process kit
        #[arg(long, default_value = "sky130")]
        kit: String,
        /// Cell kind
        #[arg(long)]
        kind: String,
        /// Cell name (default logic_KIND)
        #[arg(long)]
        name: Option<String>,
        /// Output folder (default build/NAME)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// A cap_mim_m3_1 decoupling capacitor of square plates (ports top bot)
    Mim {
        /// Process kit
        #[arg(long, default_value = "sky130")]
        kit: String,
        /// Device of the kit
        #[arg(long, default_value = "cap_mim_m3_1")]
        dev: String,
        /// Capacitance at tt, with f or p: 500f, 2p
        #[arg(long, allow_hyphen_values = true)]
        c: String,
        /// Cell name
        #[arg(long, default_value = "mim")]
        name: String,
        /// Output folder (default build/NAME)
        #[arg(long)]
        out: Option<PathBuf>,
    },
}

/// Placement, dummies and ring of matched rows
#[derive(clap::Args)]
struct RowArgs {
    /// Placement: row, abab, abba or cc
    #[arg(long, default_value = "abba")]
    pattern: String,
    /// Dummy fingers at each row end
    #[arg(long, default_value = "1", allow_negative_numbers = true)]
    dummies: String,
    /// Guard ring on the rail or bulk: p for nfet_01v8, n for pfet_01v8
    #[arg(long)]
    ring: Option<String>,
}

#[derive(clap::Args)]
struct ArrayArgs {
    #[command(flatten)]
    kit: KitArgs,
    /// Active rows: 2, 4, 8 or 16
    #[arg(long, allow_negative_numbers = true)]
    rows: String,
    /// Active columns: 2, 4, 8 or 16
    #[arg(long, allow_negative_numbers = true)]
    cols: String,
    /// Unit cell
    #[arg(long, default_value = "isrc_cas")]
    cell: String,
    #[command(flatten)]
    size: SizeArgs,
}

#[derive(Subcommand)]
enum ArrayCommand {
    /// A segmented unary array of unit sources in a ring of dummies and a p+ guard ring
    Unary {
        #[command(flatten)]
        array: ArrayArgs,
        /// Placement order: row, abab, abba, cc or q2-walk
        #[arg(long, default_value = "q2-walk")]
        order: String,
        /// Cell name (default arrayROWSxCOLS)
        #[arg(long)]
        name: Option<String>,
        /// Output folder (default build/NAME)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// INL and DNL that linear gradients and a bowl of 1 % leave, for every order
    Study {
        #[command(flatten)]
        array: ArrayArgs,
    },
}

#[derive(Subcommand)]
enum DacCommand {
    /// txdac8_dig: predecoder, 19 bit slices of decode, flip-flop and driver, on one clock
    Dig {
        /// Output folder (default build/txdac8_dig)
        #[arg(long)]
        out: Option<PathBuf>,
    },
    /// txdac8_otrim: 6-bit binary-weighted trim DAC of 1 uA units from vbn and vcn, each bit switched on and off
    Otrim {
        /// Output folder (default build/txdac8_otrim)
        #[arg(long)]
        out: Option<PathBuf>,
    },
}

#[derive(Subcommand)]
enum SizingCommand {
    /// Prints the fitted coefficient and M1's W and L
    Unit {
        #[command(flatten)]
        kit: KitArgs,
        #[command(flatten)]
        size: SizeArgs,
    },
    /// Predicts sigma/mean of a mirror's current ratio from the unit-source fixture
    Mirror {
        #[command(flatten)]
        kit: KitArgs,
        #[command(flatten)]
        size: SizeArgs,
        /// Units of the input and the output device, M:N
        #[arg(long, allow_hyphen_values = true)]
        ratio: String,
        /// Width of one finger, um (a unit is two fingers)
        #[arg(long, default_value = "3", allow_negative_numbers = true)]
        w: String,
        /// Length, um
        #[arg(long, default_value = "12", allow_negative_numbers = true)]
        l: String,
    },
    /// Predicts sigma of a pair's input offset from the pair-offset fixture
    Pair {
        #[command(flatten)]
        kit: KitArgs,
        /// Measured offset fixture (default sizing/DEV_offset.tsv)
        #[arg(long)]
        offset: Option<PathBuf>,
        /// Units of each device
        #[arg(long, default_value = "4", allow_negative_numbers = true)]
        units: String,
        /// Width of one finger, um (a unit is two fingers)
        #[arg(long, default_value = "4", allow_negative_numbers = true)]
        w: String,
        /// Length, um
        #[arg(long, default_value = "2", allow_negative_numbers = true)]
        l: String,
    },
    /// Compares a measured sigma/mean of the unit current with the prediction
    Compare {
        #[command(flatten)]
        kit: KitArgs,
        #[command(flatten)]
        size: SizeArgs,
        /// report.json of signoff run, or the text of signoff sim --samples N
        #[arg(long)]
        from: PathBuf,
        /// Spec row that holds the figure
        #[arg(long, default_value = "iu_sigma")]
        row: String,
        /// Units of the bench's bias replica
        #[arg(long, default_value = "16", allow_negative_numbers = true)]
        replica: String,
        /// Largest relative difference, a fraction
        #[arg(long, default_value = "0.2", allow_negative_numbers = true)]
        tol: String,
        /// A prediction of another block, in place of the unit's
        #[arg(long, allow_negative_numbers = true)]
        predicted: Option<String>,
        /// Unit of the row's figure: pct for a sigma/mean fraction, mv for a sigma in mV
        #[arg(long, default_value = "pct")]
        unit: String,
    },
}

#[derive(Subcommand)]
enum BenchCommand {
    /// Figures of bench dig from the file that its deck writes with wrdata
    ///
    /// Prints code_errors, cross_min_v, skew_max_ps, delay_max_ns and cross_min_sw0_v to
    /// cross_min_sw18_v as `name = value` lines and exits 0. Exits 2 with a one-line error on a bad
    /// argument, and on a data file that is missing, does not parse, lacks a column or a sample, or
    /// leaves a figure undecided.
    Dig {
        /// The deck's wrdata file, with v(clk), v(sw18) ... v(sw0) and v(swb18) ... v(swb0)
        #[arg(long)]
        data: PathBuf,
        /// Supply of the run, V (default $SIGNOFF_VDD)
        #[arg(long, allow_negative_numbers = true)]
        vdd: Option<String>,
    },
    /// Prints the clock and code sources of bench dig, high at {vdd}, to include in its deck
    DigStimulus,
    /// Figures of bench otrim_dc from the file that its deck writes with wrdata
    ///
    /// Prints code0_max_na, code1_min_ua, code1_max_ua, code63_min_ua, mean_step_ua, step_min_rel,
    /// step_max_rel and step_mid_rel as `name = value` lines and exits 0. Exits 2 with a one-line
    /// error on a data file that is missing or does not parse, lacks or repeats a code, lacks a
    /// voltage or holds a third, or has a mean step that is not positive.
    Otrim {
        /// The deck's wrdata file, with the code, v(out) and iout of codes 0 to 63 at 1.75 V and 1.8 V
        #[arg(long)]
        data: PathBuf,
    },
}

// Argument parsing

fn check_kit(kit: &KitArgs) -> Result<tech::Device> {
    if !tech::KITS.contains(&kit.kit.as_str()) {
        return Err(arg("--kit", format!("unknown kit '{}'; allowed: {}", kit.kit, tech::KITS.join(", "))));
    }
    tech::device(&kit.dev).ok_or_else(|| arg("--dev", format!("unknown device '{}'; allowed: {}", kit.dev, tech::device_names())))
}

/// Kit and isrc_cas device
fn check_unit_kit(kit: &KitArgs) -> Result<tech::Device> {
    let device = check_kit(kit)?;
    isrc::check_device(device).map_err(|e| e.at_arg("--dev"))?;
    Ok(device)
}

fn whole(name: &str, text: &str, least: u32, most: u32) -> Result<u32> {
    text.parse::<u32>()
        .ok()
        .filter(|value| (least..=most).contains(value))
        .ok_or_else(|| arg(name, format!("'{}' is not a whole number from {} to {}", text, least, most)))
}

/// Number that `valid` accepts
fn real(name: &str, text: &str, valid: impl Fn(f64) -> bool, allowed: &str) -> Result<f64> {
    text.parse::<f64>().ok().filter(|value| value.is_finite() && valid(*value)).ok_or_else(|| arg(name, format!("'{}' is not {}", text, allowed)))
}

/// Grid length given in um
fn length_nm(name: &str, text: &str, least_nm: i64, most_nm: i64) -> Result<i64> {
    let wrong = || arg(name, format!("'{}' is not a length from {} to {} um on the {} um grid", text, um(least_nm), um(most_nm), um(GRID_NM)));
    let value = text.parse::<f64>().map_err(|_| wrong())?;
    let in_range = value.is_finite() && value * 1000.0 >= least_nm as f64 - 1e-6 && value * 1000.0 <= most_nm as f64 + 1e-6;
    if !in_range || nm(value) % GRID_NM != 0 || (value * 1000.0 - nm(value) as f64).abs() > 1e-6 {
        return Err(wrong());
    }
    Ok(nm(value))
}

/// Finger W and L
fn finger_nm(device: tech::Device, w: &str, l: &str) -> Result<(i64, i64)> {
    Ok((length_nm("--w", w, device.min_w_nm(), device.max_w_nm())?, length_nm("--l", l, device.min_l_nm(), device.max_l_nm())?))
}

fn sized(size: &SizeArgs) -> Result<(sizing::Fit, sizing::Sized)> {
    let target = real("--sigma-pct", &size.sigma_pct, sizing::target_in_range, &sizing::target_range())?;
    let points = sizing::load_fixture(&size.mismatch)?;
    let fit = sizing::fit(&points).map_err(|e| e.at_arg("--mismatch"))?;
    let unit = sizing::size_unit(&fit, target, &sizing::UNIT_BOUNDS).map_err(|e| e.at_arg("--sigma-pct"))?;
    Ok((fit, unit))
}

/// Two counts joined by `separator`
fn two_counts(name: &str, text: &str, separator: char, form: &str, most: u32) -> Result<(u32, u32)> {
    let wrong = || arg(name, format!("'{}': {}, each from 1 to {}", text, form, most));
    let (first, second) = text.split_once(separator).ok_or_else(wrong)?;
    let count = |part: &str| part.parse::<u32>().ok().filter(|count| (1..=most).contains(count)).ok_or_else(wrong);
    Ok((count(first)?, count(second)?))
}

fn parse_pattern(text: &str) -> Result<Pattern> {
    Pattern::parse(text).ok_or_else(|| arg("--pattern", format!("unknown pattern '{}'; allowed: {}", text, Pattern::names())))
}

fn parse_ring(text: Option<&str>) -> Result<Option<RingKind>> {
    text.map(|kind| RingKind::parse(kind).ok_or_else(|| arg("--ring", format!("unknown ring '{}'; allowed: {}", kind, RingKind::NAMES)))).transpose()
}

// GDSII structure name limit
const MAX_NAME_CHARS: usize = 32;

fn check_name(name: &str) -> Result<()> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(arg("--name", format!("'{}': letters, digits and _ only", name)));
    }
    if name.len() > MAX_NAME_CHARS {
        return Err(arg("--name", format!("{} characters: at most {}", name.len(), MAX_NAME_CHARS)));
    }
    Ok(())
}

/// Matched-row arguments
fn parse_rows(rows: &RowArgs) -> Result<(Pattern, u32, Option<RingKind>)> {
    let pattern = parse_pattern(&rows.pattern)?;
    let dummies = whole("--dummies", &rows.dummies, 0, matched::MAX_DUMMIES)?;
    let ring = parse_ring(rows.ring.as_deref())?;
    Ok((pattern, dummies, ring))
}

fn ring_flag(ring: Option<RingKind>) -> String {
    ring.map(|kind| format!(" --ring {}", kind.name())).unwrap_or_default()
}

// Area bound

// Refuse larger cells: DRC time grows faster than area, and this size signs off in minutes
const MAX_AREA_UM2: f64 = 20_000.0;

/// Area check, naming largest L
fn within_area(cell: &Cell, l_nm: i64, least_nm: i64, with: &str, fewer: &str, draw: impl Fn(i64) -> Result<Cell>) -> Result<()> {
    let area = cell.area_um2();
    if area <= MAX_AREA_UM2 {
        return Ok(());
    }

    // Count other refusals as fitting: they only come at short L
    let fits = |l_nm: i64| draw(l_nm).map(|cell| cell.area_um2() <= MAX_AREA_UM2).unwrap_or(true);
    let most = geom::largest(least_nm, l_nm, fits).filter(|most| draw(*most).is_ok());
    let allowed = match most {
        Some(most) => format!("at most {} um {}", um(most), with),
        None => format!("no L from {} um is, so take {}", um(least_nm), fewer),
    };
    Err(arg("--l", format!("L {} um draws {:.3} um2, past the area bound of {:.0} um2 that DRC and LVS were run to; {}", um(l_nm), area, MAX_AREA_UM2, allowed)))
}

// View writing

/// Views, then the printed report
fn write(cell: &Cell, out: Option<PathBuf>, report: &[String]) -> Result<()> {
    let out = out.unwrap_or_else(|| PathBuf::from("build").join(&cell.name));
    let files = views::write_views(cell, &out).map_err(|error| match error {
        Error::File(path, message) => arg("--out", format!("{}: {}", path, message)),
        other => other,
    })?;
    for line in report {
        println!("{}", line);
    }
    for file in files {
        println!("wrote {}", file.display());
    }
    println!("area_um2 = {:.3}", cell.area_um2());
    Ok(())
}

// Command handlers

fn prim_isrc(kit: KitArgs, size: SizeArgs, l2: String, tile: Option<String>, out: Option<PathBuf>) -> Result<()> {
    let device = check_unit_kit(&kit)?;
    let l2_nm = length_nm("--l2", &l2, isrc::L2_MIN_NM, device.max_l_nm())?;
    let tile = tile.as_deref().map(|text| two_counts("--tile", text, 'x', "ROWSxCOLUMNS", isrc::MAX_TILE)).transpose()?;
    let (_, unit) = sized(&size)?;
    let draw = |l2_nm: i64| isrc::isrc_cas(device, IsrcSize { w_nm: unit.w_nm, l1_nm: unit.l_nm, l2_nm });
    let mut cell = draw(l2_nm).map_err(|error| match (error, geom::largest(isrc::L2_MIN_NM, l2_nm, |l2_nm| draw(l2_nm).is_ok())) {
        (Error::Value(message), Some(most)) => arg("--l2", format!("{}; L2 at most {} um with this unit", message, um(most))),
        (error, _) => error.at_arg("--l2"),
    })?;
    if let Some((rows, columns)) = tile {
        cell = isrc::abutment(&cell, rows, columns).map_err(|e| e.at_arg("--tile"))?;
    }
    write(&cell, out, &[])
}

fn prim_mos(kit: KitArgs, w: String, l: String, nf: String, name: String, ring: Option<String>, out: Option<PathBuf>) -> Result<()> {
    let device = check_kit(&kit)?;
    let (w_nm, l_nm) = finger_nm(device, &w, &l)?;
    let fingers = whole("--nf", &nf, 1, mos::MAX_FINGERS)?;
    check_name(&name)?;
    let ring = parse_ring(ring.as_deref())?;
    let draw = |l_nm: i64| mos::mos_cell(&name, device, w_nm, l_nm, fingers, ring);
    let cell = draw(l_nm).map_err(|e| e.at_arg("--w/--l/--nf/--ring"))?;
    within_area(&cell, l_nm, device.min_l_nm(), "with these fingers", "fewer fingers", draw)?;
    write(&cell, out, &[])
}

fn prim_mirror(kit: KitArgs, ratio: String, rows: RowArgs, w: String, l: String, name: Option<String>, out: Option<PathBuf>) -> Result<()> {
    let device = check_kit(&kit)?;
    let ratio = two_counts("--ratio", &ratio, ':', "M:N", pattern::MAX_UNITS)?;
    let (pattern, dummies, ring) = parse_rows(&rows)?;
    let (w_nm, l_nm) = finger_nm(device, &w, &l)?;
    let name = name.unwrap_or_else(|| format!("mirror_{}to{}", ratio.0, ratio.1));
    check_name(&name)?;
    let spec = Mirror { device, w_finger_nm: w_nm, l_nm, ratio, pattern, dummies, ring };
    let placement = spec.placement().map_err(|e| e.at_arg("--ratio/--pattern"))?;
    let generator = format!("prim mirror --dev {} --ratio {}:{} --pattern {} --dummies {}{}", device.short(), ratio.0, ratio.1, pattern.name(), dummies, ring_flag(ring));
    let cell = mirror::mirror(&name, &spec, &generator).map_err(|e| e.at_arg("--ring/--w/--l"))?;
    within_area(&cell, l_nm, device.min_l_nm(), "with this ratio", "fewer units", |l_nm| mirror::mirror(&name, &Mirror { l_nm, ..spec.clone() }, &generator))?;
    write(&cell, out, &[format!("placement = {}", placement.text())])
}

fn prim_pair(kit: KitArgs, units: String, rows: RowArgs, w: String, l: String, name: String, out: Option<PathBuf>) -> Result<()> {
    let device = check_kit(&kit)?;
    let units = whole("--units", &units, 1, pattern::MAX_UNITS)?;
    let (pattern, dummies, ring) = parse_rows(&rows)?;
    let (w_nm, l_nm) = finger_nm(device, &w, &l)?;
    check_name(&name)?;
    let spec = Pair { device, w_finger_nm: w_nm, l_nm, units, pattern, dummies, ring };
    let placement = spec.placement().map_err(|e| e.at_arg("--units/--pattern"))?;
    let generator = format!("prim pair --dev {} --units {} --pattern {} --dummies {}{}", device.short(), units, pattern.name(), dummies, ring_flag(ring));
    let cell = pair::pair(&name, &spec, &generator).map_err(|e| e.at_arg("--ring/--w/--l"))?;
    within_area(&cell, l_nm, device.min_l_nm(), "with these units", "fewer units", |l_nm| pair::pair(&name, &Pair { l_nm, ..spec.clone() }, &generator))?;
    let (dx, dy) = placement.offset();
    write(&cell, out, &[format!("placement = {}", placement.text()), format!("centroid_offset_units = {} {}", dx, dy)])
}

/// Kit and passive device
fn check_passive(kit: &str, dev: &str, device: &str) -> Result<()> {
    if !tech::KITS.contains(&kit) {
        return Err(arg("--kit", format!("unknown kit '{}'; allowed: {}", kit, tech::KITS.join(", "))));
    }
    if dev != device {
        return Err(arg("--dev", format!("unknown device '{}'; allowed: {}", dev, device)));
    }
    Ok(())
}

struct StringArgs {
    taps: String,
    base: String,
    w: String,
    l: String,
    cols: Option<String>,
}

fn prim_string(kit: String, dev: String, asked: StringArgs, name: Option<String>, out: Option<PathBuf>) -> Result<()> {
    check_passive(&kit, &dev, string::DEVICE)?;
    let taps = whole("--taps", &asked.taps, string::MIN_TAPS, string::MAX_TAPS)?;
    let base = whole("--base", &asked.base, 0, string::MAX_BASE)?;
    let w_nm = asked.w.parse::<f64>().ok().filter(|w| w.is_finite()).map(nm).filter(|w| Unit::is_width(*w));
    let w_nm = w_nm.ok_or_else(|| arg("--w", format!("'{}' is not a width of the kit's res_high_po: {} um", asked.w, Unit::widths())))?;
    let l_nm = length_nm("--l", &asked.l, tech::rule::RES_L_MIN, string::MAX_L_NM)?;
    let unit = Unit::new(w_nm, l_nm).map_err(|e| e.at_arg("--l"))?;
    let cols = asked.cols.as_deref().map(|text| whole("--cols", text, 1, string::MAX_COLUMNS)).transpose()?;
    let spec = StringSpec::new(unit, taps, base, cols).map_err(|e| e.at_arg("--cols"))?;
    let name = name.unwrap_or_else(|| spec.default_name());
    check_name(&name)?;
    let generator = format!("prim string --dev {} --taps {} --base {} --w {} --l {} --cols {}", dev, taps, base, asked.w, asked.l, spec.columns);
    let mut cell = string::string(&name, &spec, &generator)?;
    let draw = |l_nm: i64| string::string(&name, &StringSpec { unit: Unit::new(w_nm, l_nm)?, ..spec.clone() }, &generator);
    within_area(&cell, l_nm, tech::rule::RES_L_MIN, "with these units and rows", "fewer units or more of them a row", draw)?;
    cell.design = Some(spec.design_text(&name, &generator));
    let typical = Corner::TYPICAL;
    write(&cell, out, &[
        format!("units = {}", spec.units()),
        format!("rows = {}", spec.rows()),
        format!("columns = {}", spec.columns),
        format!("unit_ohm_tt = {:.2}", unit.ohms(&typical)),
        format!("total_ohm_tt = {:.1}", spec.total_ohms(&typical)),
    ])
}

/// Farads from f or p
fn capacitance(text: &str) -> Result<f64> {
    let wrong = || arg("--c", format!("'{}' is not a capacitance from 50f to 20p, written with f or p (500f, 2p)", text));
    let body = text.strip_suffix('F').unwrap_or(text);
    let (number, scale) = if let Some(number) = body.strip_suffix('f') {
        (number, 1e-15)
    } else if let Some(number) = body.strip_suffix('p') {
        (number, 1e-12)
    } else {
        return Err(wrong());
    };
    let value = number.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(wrong)? * scale;
    if !(mim::MIN_F * (1.0 - 1e-9)..=mim::MAX_F * (1.0 + 1e-9)).contains(&value) {
        return Err(wrong());
    }
    Ok(value.clamp(mim::MIN_F, mim::MAX_F))
}

fn prim_mim(kit: String, dev: String, c: String, name: String, out: Option<PathBuf>) -> Result<()> {
    check_passive(&kit, &dev, mim::DEVICE)?;
    let farads = capacitance(&c)?;
    check_name(&name)?;
    let spec = MimSpec::for_farads(farads).map_err(|e| e.at_arg("--c"))?;
    let generator = format!("prim mim --dev {} --c {}", dev, c);
    let mut cell = mim::mim(&name, &spec, &generator)?;
    cell.design = Some(spec.design_text(&name, &generator));
    write(&cell, out, &[
        format!("units = {}", spec.units),
        format!("side_um = {}", um(spec.side_nm)),
        format!("c_ff_cap_low = {:.2}", 1e15 * spec.farads(Spread::Low)),
        format!("c_ff_cap_typical = {:.2}", 1e15 * spec.farads(Spread::Typical)),
        format!("c_ff_cap_high = {:.2}", 1e15 * spec.farads(Spread::High)),
    ])
}

fn prim_logic(kit: String, kind: String, name: Option<String>, out: Option<PathBuf>) -> Result<()> {
    if !tech::KITS.contains(&kit.as_str()) {
        return Err(arg("--kit", format!("unknown kit '{}'; allowed: {}", kit, tech::KITS.join(", "))));
    }
    if !logic::KINDS.contains(&kind.as_str()) {
        return Err(arg("--kind", format!("unknown kind '{}'; allowed: {}", kind, logic::KINDS.join(", "))));
    }
    let name = name.unwrap_or_else(|| format!("logic_{}", kind));
    check_name(&name)?;
    let cell = logic::logic_cell(&kind, &name)?;
    write(&cell, out, &[format!("row_height_um = {}", um(logic::row_height(logic::WN, logic::WP)))])
}

fn dac_otrim(out: Option<PathBuf>) -> Result<()> {
    let cell = otrim::txdac8_otrim("dac otrim")?;
    write(&cell, out, &[])
}

fn dac_dig(out: Option<PathBuf>) -> Result<()> {
    let cell = dig::txdac8_dig("dac dig")?;
    write(&cell, out, &[format!("slice_pitch_um = {}", um(dig::slice_pitch()))])
}

/// Array rows, columns and unit
fn array_unit(array: &ArrayArgs) -> Result<(u32, u32, Cell)> {
    let device = check_unit_kit(&array.kit)?;
    let count = |name: &str, text: &str| -> Result<u32> {
        let value = text.parse::<u32>().map_err(|_| arg(name, format!("'{}' is not one of {}", text, order::size_names())))?;
        order::check_count(value).map_err(|e| e.at_arg(name))?;
        Ok(value)
    };
    let (rows, cols) = (count("--rows", &array.rows)?, count("--cols", &array.cols)?);
    order::check_places(rows, cols).map_err(|e| e.at_arg("--rows/--cols"))?;
    if array.cell != isrc::NAME {
        return Err(arg("--cell", format!("unknown cell '{}'; allowed: {}", array.cell, isrc::NAME)));
    }
    let (_, unit) = sized(&array.size)?;
    Ok((rows, cols, isrc::isrc_cas(device, IsrcSize { w_nm: unit.w_nm, l1_nm: unit.l_nm, l2_nm: nm(1.0) })?))
}

fn placed(rows: u32, cols: u32, unit: &Cell, order: Order) -> Result<order::Placement> {
    let bound = unit.bbox().ok_or_else(|| arg("--cell", "the unit is empty"))?;
    order::place(order, rows, cols, (bound.width(), bound.height())).map_err(|e| e.at_arg("--rows/--cols"))
}

fn array_unary(array: ArrayArgs, order: String, name: Option<String>, out: Option<PathBuf>) -> Result<()> {
    let order = Order::parse(&order).ok_or_else(|| arg("--order", format!("unknown order '{}'; allowed: {}", order, Order::names())))?;
    let (rows, cols, unit) = array_unit(&array)?;
    let name = name.unwrap_or_else(|| format!("array{}x{}", rows, cols));
    check_name(&name)?;
    let placement = placed(rows, cols, &unit, order)?;
    let generator = format!("array unary --rows {} --cols {} --order {} --cell {}", rows, cols, order.name(), array.cell);
    let cell = unary_array(&name, &unit, &placement, &generator)?;
    write(&cell, out, &[format!("placement, upper row first:\n{}", placement.text())])
}

fn array_study(array: ArrayArgs) -> Result<()> {
    let (rows, cols, unit) = array_unit(&array)?;
    println!("| order | gradient | INL (LSB) | at code | DNL (LSB) | at code |");
    println!("|---|---|---|---|---|---|");
    for order in order::ORDERS {
        let placement = placed(rows, cols, &unit, order)?;
        for gradient in GRADIENTS {
            let result = study::linearity_under(&placement, gradient, study::SPAN)?;
            let ((inl, inl_code), (dnl, dnl_code)) = (result.inl_max(), result.dnl_max());
            println!("| {} | {} | {:.4} | {} | {:.4} | {} |", order.name(), gradient.name(), inl, inl_code, dnl, dnl_code);
        }
    }
    Ok(())
}

fn sizing_unit(kit: KitArgs, size: SizeArgs) -> Result<()> {
    check_unit_kit(&kit)?;
    let (fit, unit) = sized(&size)?;
    for (ratio, a) in &fit.by_ratio {
        println!("a_pct_um_at_ratio_{:.3} = {:.4}", ratio, a);
    }
    println!("fit_worst_residual = {:.4}", fit.worst_residual);
    println!("w_um = {}", um(unit.w_nm));
    println!("l_um = {}", um(unit.l_nm));
    println!("predicted_sigma_pct = {:.4}", unit.predicted_pct);
    println!("predicted_bench_sigma_pct = {:.4}", sizing::with_replica(unit.predicted_pct, 16)?);
    Ok(())
}

fn sizing_mirror(kit: KitArgs, size: SizeArgs, ratio: String, w: String, l: String) -> Result<()> {
    let device = check_kit(&kit)?;
    let (input, output) = two_counts("--ratio", &ratio, ':', "M:N", pattern::MAX_UNITS)?;
    let (w_nm, l_nm) = finger_nm(device, &w, &l)?;
    let points = sizing::load_fixture(&size.mismatch)?;
    let fit = sizing::fit(&points).map_err(|e| e.at_arg("--mismatch"))?;
    let w_unit = 2.0 * um(w_nm);
    let unit = fit.sigma_pct(w_unit, um(l_nm)).ok_or_else(|| arg("--w/--l", format!("a unit of W/L {:.3} lies outside the measured {:.3} to {:.3}", w_unit / um(l_nm), fit.ratio_min, fit.ratio_max)))?;
    let predicted = sizing::mirror_ratio_pct(&fit, w_unit, um(l_nm), input, output).map_err(|e| e.at_arg("--ratio"))?;
    println!("predicted_unit_sigma_pct = {:.4}", unit);
    println!("predicted_ratio_sigma_pct = {:.4}", predicted);
    Ok(())
}

fn sizing_pair(kit: KitArgs, offset: Option<PathBuf>, units: String, w: String, l: String) -> Result<()> {
    let device = check_kit(&kit)?;
    let units = whole("--units", &units, 1, pattern::MAX_UNITS)?;
    let (w_nm, l_nm) = finger_nm(device, &w, &l)?;
    let path = offset.unwrap_or_else(|| PathBuf::from(format!("sizing/{}_offset.tsv", device.short())));
    let points = sizing::load_offset_fixture(&path)?;
    let fit = sizing::fit_offset(&points).map_err(|e| e.at_arg("--offset"))?;
    let w_device = 2.0 * units as f64 * um(w_nm);
    let predicted = sizing::pair_offset_mv(&fit, w_device, um(l_nm)).map_err(|e| e.at_arg("--units/--w/--l"))?;
    println!("device_w_um = {}", w_device);
    println!("predicted_offset_sigma_mv = {:.4}", predicted);
    Ok(())
}

struct Comparison {
    from: PathBuf,
    row: String,
    replica: String,
    tol: String,
    predicted: Option<String>,
    unit: String,
}

fn sizing_compare(kit: KitArgs, size: SizeArgs, asked: Comparison) -> Result<()> {
    check_kit(&kit)?;
    let tol = real("--tol", &asked.tol, |value| value > 0.0 && value <= 1.0, "a fraction above 0 and at most 1")?;
    let scale = match asked.unit.as_str() {
        "pct" => 100.0,
        "mv" => 1.0,
        other => return Err(arg("--unit", format!("unknown unit '{}'; allowed: pct, mv", other))),
    };
    let predicted = match &asked.predicted {
        Some(text) => real("--predicted", text, |value| value > 0.0, "a positive number")?,
        None if scale != 100.0 => return Err(arg("--predicted", format!("required with --unit {}: the unit's own prediction is a percentage", asked.unit))),
        None => {
            let replica = whole("--replica", &asked.replica, 1, sizing::MAX_REPLICA)?;
            let (_, unit) = sized(&size)?;
            sizing::with_replica(unit.predicted_pct, replica)?
        }
    };
    let measured = scale * sizing::read_row_figure(&asked.from, &asked.row)?;
    println!("predicted_{} = {:.4}", asked.unit, predicted);
    println!("measured_{} = {:.4}", asked.unit, measured);
    let difference = sizing::compare(predicted, measured, tol)?;
    println!("difference_pct = {:+.2}", 100.0 * difference);
    Ok(())
}

fn bench_dig(data: PathBuf, vdd: Option<String>) -> Result<()> {
    let positive = |value: f64| value > 0.0;
    let vdd = match (vdd, std::env::var("SIGNOFF_VDD")) {
        (Some(text), _) => real("--vdd", &text, positive, "a positive voltage")?,
        (None, Ok(text)) => real("SIGNOFF_VDD", &text, positive, "a positive voltage")?,
        (None, Err(_)) => return Err(arg("--vdd", "not given, and SIGNOFF_VDD is not set")),
    };
    let path = data.display().to_string();
    let text = std::fs::read_to_string(&data).map_err(|e| Error::File(path.clone(), e.to_string()))?;
    let figures = eisen_loom::dac::dig_bench::check(&text, vdd).map_err(|error| match error {
        Error::Value(message) => Error::File(path.clone(), message),
        other => other,
    })?;
    for line in figures.lines() {
        println!("{}", line);
    }
    Ok(())
}

fn bench_otrim(data: PathBuf) -> Result<()> {
    let path = data.display().to_string();
    let text = std::fs::read_to_string(&data).map_err(|e| Error::File(path.clone(), e.to_string()))?;
    let lines = eisen_loom::dac::otrim_bench::check(&text).map_err(|error| match error {
        Error::Value(message) => Error::File(path.clone(), message),
        other => other,
    })?;
    for line in lines {
        println!("{}", line);
    }
    Ok(())
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Prim { primitive } => match primitive {
            Primitive::Isrc { kit, size, l2, tile, out } => prim_isrc(kit, size, l2, tile, out),
            Primitive::Mos { kit, w, l, nf, name, ring, out } => prim_mos(kit, w, l, nf, name, ring, out),
            Primitive::Mirror { kit, ratio, rows, w, l, name, out } => prim_mirror(kit, ratio, rows, w, l, name, out),
            Primitive::Pair { kit, units, rows, w, l, name, out } => prim_pair(kit, units, rows, w, l, name, out),
            Primitive::String { kit, dev, taps, base, w, l, cols, name, out } => prim_string(kit, dev, StringArgs { taps, base, w, l, cols }, name, out),
            Primitive::Mim { kit, dev, c, name, out } => prim_mim(kit, dev, c, name, out),
            Primitive::Logic { kit, kind, name, out } => prim_logic(kit, kind, name, out),
        },
        Command::Array { command } => match command {
            ArrayCommand::Unary { array, order, name, out } => array_unary(array, order, name, out),
            ArrayCommand::Study { array } => array_study(array),
        },
        Command::Dac { command } => match command {
            DacCommand::Dig { out } => dac_dig(out),
            DacCommand::Otrim { out } => dac_otrim(out),
        },
        Command::Sizing { command } => match command {
            SizingCommand::Unit { kit, size } => sizing_unit(kit, size),
            SizingCommand::Mirror { kit, size, ratio, w, l } => sizing_mirror(kit, size, ratio, w, l),
            SizingCommand::Pair { kit, offset, units, w, l } => sizing_pair(kit, offset, units, w, l),
            SizingCommand::Compare { kit, size, from, row, replica, tol, predicted, unit } => {
                sizing_compare(kit, size, Comparison { from, row, replica, tol, predicted, unit })
            }
        },
        Command::Bench { command } => match command {
            BenchCommand::Dig { data, vdd } => bench_dig(data, vdd),
            BenchCommand::DigStimulus => {
                print!("{}", eisen_loom::dac::dig_bench::stimulus_spice());
                Ok(())
            }
            BenchCommand::Otrim { data } => bench_otrim(data),
        },
    }
}

/// One-line clap error
fn one_line(error: &clap::Error) -> String {
    use clap::error::{ContextKind, ContextValue, ErrorKind};
    if error.kind() == ErrorKind::MissingRequiredArgument {
        if let Some(ContextValue::Strings(missing)) = error.get(ContextKind::InvalidArg) {
            return format!("error: {}: required and not given", missing.join(", "));
        }
    }
    let text = error.render().to_string();
    text.lines().next().unwrap_or("error: bad arguments").to_string()
}

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(cli) => cli,
        Err(error) => {
            use clap::error::ErrorKind;
            if matches!(error.kind(), ErrorKind::DisplayHelp | ErrorKind::DisplayVersion) {
                let _ = error.print();
                return ExitCode::SUCCESS;
            }
            if error.kind() == ErrorKind::DisplayHelpOnMissingArgumentOrSubcommand {
                eprintln!("error: a command is required; see eisen-loom --help");
                return ExitCode::from(2);
            }
            eprintln!("{}", one_line(&error));
            return ExitCode::from(2);
        }
    };
    match run(cli) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("{}", error);
            ExitCode::from(2)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn whole_numbers_name_their_range() {
        println!("whole numbers");
        assert_eq!(whole("--nf", "100", 1, 100), Ok(100));
        assert_eq!(whole("--nf", "1", 1, 100), Ok(1));
        for text in ["0", "101", "-1", "1e9", "abc", ""] {
            let message = whole("--nf", text, 1, 100).unwrap_err().to_string();
            assert_eq!(message, format!("error: --nf: '{}' is not a whole number from 1 to 100", text));
        }
    }

    #[test]
    fn lengths_name_their_range_and_grid() {
        println!("lengths");
        assert_eq!(length_nm("--w", "0.42", 420, 100_000), Ok(420));
        for text in ["0.415", "100.005", "abc", "nan", "-1", "0.4225"] {
            let message = length_nm("--w", text, 420, 100_000).unwrap_err().to_string();
            assert!(message.starts_with(&format!("error: --w: '{}' is not a length from 0.42 to 100 um", text)), "{}", message);
        }
    }
}
