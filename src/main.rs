//! eisen-loom command line

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use eisen_loom::cell::Cell;
use eisen_loom::error::{arg, Result};
use eisen_loom::geom::{nm, um, GRID_NM};
use eisen_loom::prim::isrc::{self, IsrcSize};
use eisen_loom::prim::mos;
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
        /// Output folder (default build/NAME)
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

fn write(cell: &Cell, out: &Path) -> Result<()> {
    for file in views::write_views(cell, out)? {
        println!("wrote {}", file.display());
    }
    println!("area_um2 = {:.3}", cell.area_um2());
    Ok(())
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
        Command::Prim { primitive: Primitive::Mos { kit, w, l, nf, name, out } } => {
            let device = check_kit(&kit)?;
            let w_nm = length_nm("--w", w, device.min_w_nm(), device.max_w_nm())?;
            let l_nm = length_nm("--l", l, device.min_l_nm(), device.max_l_nm())?;
            if nf == 0 || nf > mos::MAX_FINGERS {
                return Err(arg("--nf", format!("{}: from 1 to {} fingers", nf, mos::MAX_FINGERS)));
            }
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return Err(arg("--name", format!("'{}': letters, digits and _ only", name)));
            }
            let cell = mos::mos_cell(&name, device, w_nm, l_nm, nf).map_err(|e| e.at_arg("--w/--l/--nf"))?;
            write(&cell, &out.unwrap_or_else(|| PathBuf::from("build").join(&name)))?;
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
        Command::Sizing { command: SizingCommand::Compare { kit, size, from, row, replica, tol } } => {
            check_kit(&kit)?;
            sizing::check_tolerance(tol).map_err(|e| e.at_arg("--tol"))?;
            let (_, unit) = sized(&size)?;
            let predicted = sizing::with_replica(unit.predicted_pct, replica).map_err(|e| e.at_arg("--replica"))?;
            let measured = sizing::read_sigma_pct(&from, &row)?;
            println!("predicted_bench_sigma_pct = {:.4}", predicted);
            println!("measured_sigma_pct = {:.4}", measured);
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
