//! eisen-loom command line

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use eisen_loom::cell::Cell;
use eisen_loom::error::{arg, Result};
use eisen_loom::geom::{nm, um, GRID_NM};
use eisen_loom::prim::isrc::{self, IsrcSize};
use eisen_loom::prim::matched;
use eisen_loom::prim::mirror::{self, Mirror};
use eisen_loom::prim::mos;
use eisen_loom::prim::pair::{self, Pair};
use eisen_loom::prim::pattern::{self, Pattern};
use eisen_loom::prim::ring::RingKind;
use eisen_loom::tiler::array::unary_array;
use eisen_loom::tiler::order::{self, Order};
use eisen_loom::tiler::study::{self, GRADIENTS};
use eisen_loom::{sizing, tech, views};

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
    /// Pelgrom sizing of the unit current source
    Sizing {
        #[command(subcommand)]
        command: SizingCommand,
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
    #[arg(long, default_value_t = 0.7, allow_negative_numbers = true)]
    sigma_pct: f64,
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
        #[arg(long, default_value_t = 1.0, allow_negative_numbers = true)]
        l2: f64,
        /// Copies abutted in ROWSxCOLUMNS, as the cell isrc_cas_ROWSxCOLUMNS
        #[arg(long)]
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
        w: f64,
        /// Length, um
        #[arg(long, allow_negative_numbers = true)]
        l: f64,
        /// Fingers
        #[arg(long, default_value_t = 1, allow_negative_numbers = true)]
        nf: u32,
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
        #[arg(long)]
        ratio: String,
        /// Placement: row, abab, abba or cc
        #[arg(long, default_value = "abba")]
        pattern: String,
        /// Dummy fingers at each row end
        #[arg(long, default_value_t = 1, allow_negative_numbers = true)]
        dummies: u32,
        /// Guard ring on the rail: p for nfet_01v8, n for pfet_01v8
        #[arg(long)]
        ring: Option<String>,
        /// Width of one finger, um
        #[arg(long, default_value_t = 3.0, allow_negative_numbers = true)]
        w: f64,
        /// Length, um
        #[arg(long, default_value_t = 12.0, allow_negative_numbers = true)]
        l: f64,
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
        #[arg(long, default_value_t = 4, allow_negative_numbers = true)]
        units: u32,
        /// Placement: cc, abba, row, or abab (interdigitated, not centred)
        #[arg(long, default_value = "cc")]
        pattern: String,
        /// Dummy fingers at each row end
        #[arg(long, default_value_t = 1, allow_negative_numbers = true)]
        dummies: u32,
        /// Guard ring on b: p for nfet_01v8, n for pfet_01v8
        #[arg(long)]
        ring: Option<String>,
        /// Width of one finger, um
        #[arg(long, default_value_t = 4.0, allow_negative_numbers = true)]
        w: f64,
        /// Length, um
        #[arg(long, default_value_t = 2.0, allow_negative_numbers = true)]
        l: f64,
        /// Cell name
        #[arg(long, default_value = "pair")]
        name: String,
        /// Output folder (default build/NAME)
        #[arg(long)]
        out: Option<PathBuf>,
    },
}

#[derive(clap::Args)]
struct ArrayArgs {
    /// Process kit
    #[arg(long, default_value = "sky130")]
    kit: String,
    /// Active rows: 2, 4, 8 or 16
    #[arg(long, allow_negative_numbers = true)]
    rows: u32,
    /// Active columns: 2, 4, 8 or 16
    #[arg(long, allow_negative_numbers = true)]
    cols: u32,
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
        #[arg(long)]
        ratio: String,
        /// Width of one finger, um (a unit is two fingers)
        #[arg(long, default_value_t = 3.0, allow_negative_numbers = true)]
        w: f64,
        /// Length, um
        #[arg(long, default_value_t = 12.0, allow_negative_numbers = true)]
        l: f64,
    },
    /// Predicts sigma of a pair's input offset from the pair-offset fixture
    Pair {
        #[command(flatten)]
        kit: KitArgs,
        /// Measured offset fixture (default sizing/DEV_offset.tsv)
        #[arg(long)]
        offset: Option<PathBuf>,
        /// Units of each device
        #[arg(long, default_value_t = 4, allow_negative_numbers = true)]
        units: u32,
        /// Width of one finger, um (a unit is two fingers)
        #[arg(long, default_value_t = 4.0, allow_negative_numbers = true)]
        w: f64,
        /// Length, um
        #[arg(long, default_value_t = 2.0, allow_negative_numbers = true)]
        l: f64,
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
        #[arg(long, default_value_t = 16, allow_negative_numbers = true)]
        replica: u32,
        /// Largest relative difference, a fraction
        #[arg(long, default_value_t = 0.2, allow_negative_numbers = true)]
        tol: f64,
        /// A prediction of another block, in place of the unit's
        #[arg(long, allow_negative_numbers = true)]
        predicted: Option<f64>,
        /// Unit of the row's figure: pct for a sigma/mean fraction, mv for a sigma in mV
        #[arg(long, default_value = "pct")]
        unit: String,
    },
}

fn check_kit(kit: &KitArgs) -> Result<tech::Device> {
    if !tech::KITS.contains(&kit.kit.as_str()) {
        return Err(arg("--kit", format!("unknown kit '{}'; allowed: {}", kit.kit, tech::KITS.join(", "))));
    }
    tech::device(&kit.dev).ok_or_else(|| arg("--dev", format!("unknown device '{}'; allowed: {}", kit.dev, tech::device_names())))
}

/// A length in um on the grid, from `least_nm` to `most_nm`
fn length_nm(name: &str, value: f64, least_nm: i64, most_nm: i64) -> Result<i64> {
    let in_range = value.is_finite() && value * 1000.0 >= least_nm as f64 - 1e-6 && value * 1000.0 <= most_nm as f64 + 1e-6;
    if !in_range || nm(value) % GRID_NM != 0 || (value * 1000.0 - nm(value) as f64).abs() > 1e-6 {
        return Err(arg(name, format!("{} is not a length from {} to {} um on the {} um grid", value, um(least_nm), um(most_nm), um(GRID_NM))));
    }
    Ok(nm(value))
}

fn sized(size: &SizeArgs) -> Result<(sizing::Fit, sizing::Sized)> {
    let points = sizing::load_fixture(&size.mismatch)?;
    let fit = sizing::fit(&points).map_err(|e| e.at_arg("--mismatch"))?;
    let unit = sizing::size_unit(&fit, size.sigma_pct, &sizing::UNIT_BOUNDS).map_err(|e| e.at_arg("--sigma-pct"))?;
    Ok((fit, unit))
}

/// ROWSxCOLUMNS
fn parse_tile(text: &str) -> Result<(u32, u32)> {
    let wrong = || arg("--tile", format!("'{}': ROWSxCOLUMNS, each from 1 to {}", text, isrc::MAX_TILE));
    let (rows, columns) = text.split_once('x').ok_or_else(wrong)?;
    let count = |part: &str| part.parse::<u32>().ok().filter(|count| (1..=isrc::MAX_TILE).contains(count)).ok_or_else(wrong);
    Ok((count(rows)?, count(columns)?))
}

/// M:N, each a whole number of units
fn parse_ratio(text: &str) -> Result<(u32, u32)> {
    let wrong = || arg("--ratio", format!("'{}': M:N, each from 1 to {} units", text, pattern::MAX_UNITS));
    let (m, n) = text.split_once(':').ok_or_else(wrong)?;
    let count = |part: &str| part.parse::<u32>().ok().filter(|count| (1..=pattern::MAX_UNITS).contains(count)).ok_or_else(wrong);
    Ok((count(m)?, count(n)?))
}

fn parse_pattern(text: &str) -> Result<Pattern> {
    Pattern::parse(text).ok_or_else(|| arg("--pattern", format!("unknown pattern '{}'; allowed: {}", text, Pattern::names())))
}

fn parse_ring(text: Option<&str>) -> Result<Option<RingKind>> {
    text.map(|kind| RingKind::parse(kind).ok_or_else(|| arg("--ring", format!("unknown ring '{}'; allowed: {}", kind, RingKind::NAMES)))).transpose()
}

fn parse_dummies(count: u32) -> Result<u32> {
    if count > matched::MAX_DUMMIES {
        return Err(arg("--dummies", format!("{}: from 0 to {} at each row end", count, matched::MAX_DUMMIES)));
    }
    Ok(count)
}

fn check_name(name: &str) -> Result<()> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(arg("--name", format!("'{}': letters, digits and _ only", name)));
    }
    Ok(())
}

fn write(cell: &Cell, out: &Path) -> Result<()> {
    for file in views::write_views(cell, out)? {
        println!("wrote {}", file.display());
    }
    println!("area_um2 = {:.3}", cell.area_um2());
    Ok(())
}

/// The unit cell and the checked array size
fn array_unit(array: &ArrayArgs) -> Result<Cell> {
    if !tech::KITS.contains(&array.kit.as_str()) {
        return Err(arg("--kit", format!("unknown kit '{}'; allowed: {}", array.kit, tech::KITS.join(", "))));
    }
    order::check_count(array.rows).map_err(|e| e.at_arg("--rows"))?;
    order::check_count(array.cols).map_err(|e| e.at_arg("--cols"))?;
    order::check_places(array.rows, array.cols).map_err(|e| e.at_arg("--rows/--cols"))?;
    if array.cell != isrc::NAME {
        return Err(arg("--cell", format!("unknown cell '{}'; allowed: {}", array.cell, isrc::NAME)));
    }
    let (_, unit) = sized(&array.size)?;
    isrc::isrc_cas(tech::Device::Nfet01v8, IsrcSize { w_nm: unit.w_nm, l1_nm: unit.l_nm, l2_nm: nm(1.0) })
}

fn placed(array: &ArrayArgs, unit: &Cell, order: Order) -> Result<order::Placement> {
    let bound = unit.bbox().ok_or_else(|| arg("--cell", "the unit is empty"))?;
    order::place(order, array.rows, array.cols, (bound.width(), bound.height())).map_err(|e| e.at_arg("--rows/--cols"))
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Prim { primitive: Primitive::Isrc { kit, size, l2, tile, out } } => {
            let device = check_kit(&kit)?;
            let l2_nm = length_nm("--l2", l2, isrc::L2_MIN_NM, device.max_l_nm())?;
            let tile = tile.as_deref().map(parse_tile).transpose()?;
            let (_, unit) = sized(&size)?;
            let mut cell = isrc::isrc_cas(device, IsrcSize { w_nm: unit.w_nm, l1_nm: unit.l_nm, l2_nm })?;
            if let Some((rows, columns)) = tile {
                cell = isrc::abutment(&cell, rows, columns).map_err(|e| e.at_arg("--tile"))?;
            }
            let out = out.unwrap_or_else(|| PathBuf::from("build").join(&cell.name));
            write(&cell, &out)?;
        }
        Command::Prim { primitive: Primitive::Mos { kit, w, l, nf, name, ring, out } } => {
            let device = check_kit(&kit)?;
            let w_nm = length_nm("--w", w, device.min_w_nm(), device.max_w_nm())?;
            let l_nm = length_nm("--l", l, device.min_l_nm(), device.max_l_nm())?;
            if nf == 0 || nf > mos::MAX_FINGERS {
                return Err(arg("--nf", format!("{}: from 1 to {} fingers", nf, mos::MAX_FINGERS)));
            }
            check_name(&name)?;
            let ring = parse_ring(ring.as_deref())?;
            let cell = mos::mos_cell(&name, device, w_nm, l_nm, nf, ring).map_err(|e| e.at_arg("--w/--l/--nf/--ring"))?;
            write(&cell, &out.unwrap_or_else(|| PathBuf::from("build").join(&name)))?;
        }
        Command::Prim { primitive: Primitive::Mirror { kit, ratio, pattern, dummies, ring, w, l, name, out } } => {
            let device = check_kit(&kit)?;
            let ratio = parse_ratio(&ratio)?;
            let pattern = parse_pattern(&pattern)?;
            let dummies = parse_dummies(dummies)?;
            let ring = parse_ring(ring.as_deref())?;
            let w_nm = length_nm("--w", w, device.min_w_nm(), device.max_w_nm())?;
            let l_nm = length_nm("--l", l, device.min_l_nm(), device.max_l_nm())?;
            let name = name.unwrap_or_else(|| format!("mirror_{}to{}", ratio.0, ratio.1));
            check_name(&name)?;
            let spec = Mirror { device, w_finger_nm: w_nm, l_nm, ratio, pattern, dummies, ring };
            let placement = spec.placement().map_err(|e| e.at_arg("--ratio/--pattern"))?;
            let generator = format!("prim mirror --dev {} --ratio {}:{} --pattern {} --dummies {}{}", device.short(), ratio.0, ratio.1, pattern.name(), dummies, ring.map(|kind| format!(" --ring {}", kind.name())).unwrap_or_default());
            let cell = mirror::mirror(&name, &spec, &generator).map_err(|e| e.at_arg("--ring/--w/--l"))?;
            println!("placement = {}", placement.text());
            write(&cell, &out.unwrap_or_else(|| PathBuf::from("build").join(&name)))?;
        }
        Command::Prim { primitive: Primitive::Pair { kit, units, pattern, dummies, ring, w, l, name, out } } => {
            let device = check_kit(&kit)?;
            if units == 0 || units > pattern::MAX_UNITS {
                return Err(arg("--units", format!("{}: from 1 to {} units of each device", units, pattern::MAX_UNITS)));
            }
            let pattern = parse_pattern(&pattern)?;
            let dummies = parse_dummies(dummies)?;
            let ring = parse_ring(ring.as_deref())?;
            let w_nm = length_nm("--w", w, device.min_w_nm(), device.max_w_nm())?;
            let l_nm = length_nm("--l", l, device.min_l_nm(), device.max_l_nm())?;
            check_name(&name)?;
            let spec = Pair { device, w_finger_nm: w_nm, l_nm, units, pattern, dummies, ring };
            let placement = spec.placement().map_err(|e| e.at_arg("--units/--pattern"))?;
            let generator = format!("prim pair --dev {} --units {} --pattern {} --dummies {}{}", device.short(), units, pattern.name(), dummies, ring.map(|kind| format!(" --ring {}", kind.name())).unwrap_or_default());
            let cell = pair::pair(&name, &spec, &generator).map_err(|e| e.at_arg("--ring/--w/--l"))?;
            let (dx, dy) = placement.offset();
            println!("placement = {}", placement.text());
            println!("centroid_offset_units = {} {}", dx, dy);
            write(&cell, &out.unwrap_or_else(|| PathBuf::from("build").join(&name)))?;
        }
        Command::Array { command: ArrayCommand::Unary { array, order, name, out } } => {
            let order = Order::parse(&order).ok_or_else(|| arg("--order", format!("unknown order '{}'; allowed: {}", order, Order::names())))?;
            let name = name.unwrap_or_else(|| format!("array{}x{}", array.rows, array.cols));
            check_name(&name)?;
            let unit = array_unit(&array)?;
            let placement = placed(&array, &unit, order)?;
            let generator = format!("array unary --rows {} --cols {} --order {} --cell {}", array.rows, array.cols, order.name(), array.cell);
            let cell = unary_array(&name, &unit, &placement, &generator)?;
            println!("placement, upper row first:\n{}", placement.text());
            write(&cell, &out.unwrap_or_else(|| PathBuf::from("build").join(&name)))?;
        }
        Command::Array { command: ArrayCommand::Study { array } } => {
            let unit = array_unit(&array)?;
            println!("| order | gradient | INL (LSB) | at code | DNL (LSB) | at code |");
            println!("|---|---|---|---|---|---|");
            for order in order::ORDERS {
                let placement = placed(&array, &unit, order)?;
                for gradient in GRADIENTS {
                    let result = study::linearity_under(&placement, gradient, study::SPAN)?;
                    let ((inl, inl_code), (dnl, dnl_code)) = (result.inl_max(), result.dnl_max());
                    println!("| {} | {} | {:.4} | {} | {:.4} | {} |", order.name(), gradient.name(), inl, inl_code, dnl, dnl_code);
                }
            }
        }
        Command::Sizing { command: SizingCommand::Unit { kit, size } } => {
            check_kit(&kit)?;
            let (fit, unit) = sized(&size)?;
            for (ratio, a) in &fit.by_ratio {
                println!("a_pct_um_at_ratio_{:.3} = {:.4}", ratio, a);
            }
            println!("fit_worst_residual = {:.4}", fit.worst_residual);
            println!("w_um = {}", um(unit.w_nm));
            println!("l_um = {}", um(unit.l_nm));
            println!("predicted_sigma_pct = {:.4}", unit.predicted_pct);
            println!("predicted_bench_sigma_pct = {:.4}", sizing::with_replica(unit.predicted_pct, 16)?);
        }
        Command::Sizing { command: SizingCommand::Mirror { kit, size, ratio, w, l } } => {
            let device = check_kit(&kit)?;
            let (input, output) = parse_ratio(&ratio)?;
            let w_nm = length_nm("--w", w, device.min_w_nm(), device.max_w_nm())?;
            let l_nm = length_nm("--l", l, device.min_l_nm(), device.max_l_nm())?;
            let points = sizing::load_fixture(&size.mismatch)?;
            let fit = sizing::fit(&points).map_err(|e| e.at_arg("--mismatch"))?;
            let w_unit = 2.0 * um(w_nm);
            let unit = fit.sigma_pct(w_unit, um(l_nm)).ok_or_else(|| arg("--w/--l", format!("a unit of W/L {:.3} lies outside the measured {:.3} to {:.3}", w_unit / um(l_nm), fit.ratio_min, fit.ratio_max)))?;
            let predicted = sizing::mirror_ratio_pct(&fit, w_unit, um(l_nm), input, output).map_err(|e| e.at_arg("--ratio"))?;
            println!("predicted_unit_sigma_pct = {:.4}", unit);
            println!("predicted_ratio_sigma_pct = {:.4}", predicted);
        }
        Command::Sizing { command: SizingCommand::Pair { kit, offset, units, w, l } } => {
            let device = check_kit(&kit)?;
            if units == 0 || units > pattern::MAX_UNITS {
                return Err(arg("--units", format!("{}: from 1 to {} units of each device", units, pattern::MAX_UNITS)));
            }
            let w_nm = length_nm("--w", w, device.min_w_nm(), device.max_w_nm())?;
            let l_nm = length_nm("--l", l, device.min_l_nm(), device.max_l_nm())?;
            let path = offset.unwrap_or_else(|| PathBuf::from(format!("sizing/{}_offset.tsv", device.short())));
            let points = sizing::load_offset_fixture(&path)?;
            let fit = sizing::fit_offset(&points).map_err(|e| e.at_arg("--offset"))?;
            let w_device = 2.0 * units as f64 * um(w_nm);
            let predicted = sizing::pair_offset_mv(&fit, w_device, um(l_nm)).map_err(|e| e.at_arg("--units/--w/--l"))?;
            println!("device_w_um = {}", w_device);
            println!("predicted_offset_sigma_mv = {:.4}", predicted);
        }
        Command::Sizing { command: SizingCommand::Compare { kit, size, from, row, replica, tol, predicted, unit } } => {
            check_kit(&kit)?;
            sizing::check_tolerance(tol).map_err(|e| e.at_arg("--tol"))?;
            let scale = match unit.as_str() {
                "pct" => 100.0,
                "mv" => 1.0,
                other => return Err(arg("--unit", format!("unknown unit '{}'; allowed: pct, mv", other))),
            };
            let predicted = match predicted {
                Some(value) => value,
                None => {
                    let (_, unit) = sized(&size)?;
                    sizing::with_replica(unit.predicted_pct, replica).map_err(|e| e.at_arg("--replica"))?
                }
            };
            let measured = scale * sizing::read_row_figure(&from, &row)?;
            println!("predicted_{} = {:.4}", unit, predicted);
            println!("measured_{} = {:.4}", unit, measured);
            let difference = sizing::compare(predicted, measured, tol)?;
            println!("difference_pct = {:+.2}", 100.0 * difference);
        }
    }
    Ok(())
}

/// clap's error as one line that names the argument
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
