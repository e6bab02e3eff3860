//! eisen-loom: the command line. Every command writes the views of one cell into --out; bad input
//! gets a one-line error naming the argument, exit status 2 and no file.

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use eisen_loom::error::{arg, Result};
use eisen_loom::geom::nm;
use eisen_loom::prim::isrc::{isrc_cas, IsrcSize};
use eisen_loom::{sizing, tech, views};

#[derive(Parser)]
#[command(name = "eisen-loom", version, about = "Layout compiler for the SKY130 open kit")]
struct Cli {
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Primitives of the library.
    Prim {
        #[command(subcommand)]
        prim: Prim,
    },
    /// Pelgrom sizing of the unit current source.
    Sizing {
        #[command(subcommand)]
        cmd: SizingCmd,
    },
}

#[derive(clap::Args)]
struct KitArgs {
    /// Process kit (only sky130 exists here).
    #[arg(long, default_value = "sky130")]
    kit: String,
    /// Device of the kit.
    #[arg(long, default_value = "nfet_01v8")]
    dev: String,
}

#[derive(clap::Args)]
struct SizeArgs {
    /// The measured mismatch fixture (written by sizing/measure_mismatch.sh).
    #[arg(long, default_value = "sizing/nfet_01v8_mismatch.tsv")]
    mismatch: PathBuf,
    /// Target sigma(I)/I of one unit, percent (design-review R2: 0.7).
    #[arg(long, default_value_t = 0.7)]
    sigma_pct: f64,
}

#[derive(Subcommand)]
enum Prim {
    /// isrc_cas: cascoded unit current source (ports out vbn vcn vss).
    Isrc {
        #[command(flatten)]
        kit: KitArgs,
        #[command(flatten)]
        size: SizeArgs,
        /// Cascode length, um.
        #[arg(long, default_value_t = 1.0)]
        l2: f64,
        /// Output folder.
        #[arg(long, default_value = "build/isrc_cas")]
        out: PathBuf,
    },
    /// A multi-finger transistor with a tap (ports d g s b).
    Mos {
        #[command(flatten)]
        kit: KitArgs,
        /// Width of one finger, um.
        #[arg(long)]
        w: f64,
        /// Length, um.
        #[arg(long)]
        l: f64,
        /// Number of fingers.
        #[arg(long, default_value_t = 1)]
        nf: u32,
        /// Cell name.
        #[arg(long, default_value = "mos")]
        name: String,
        /// Output folder (default build/NAME).
        #[arg(long)]
        out: Option<PathBuf>,
    },
}

#[derive(Subcommand)]
enum SizingCmd {
    /// Prints the fitted coefficient and M1's W and L as name = value lines.
    Unit {
        #[command(flatten)]
        size: SizeArgs,
    },
    /// Compares the sigma/mean of the unit current that signoff measured (row --row of a
    /// report.json, or of the text of `signoff sim --samples N`) with the prediction for a bench
    /// biased from a replica of --replica units; fails beyond --tol.
    Compare {
        #[command(flatten)]
        size: SizeArgs,
        #[arg(long)]
        from: PathBuf,
        #[arg(long, default_value = "iu_sigma")]
        row: String,
        #[arg(long, default_value_t = 16)]
        replica: u32,
        #[arg(long, default_value_t = 0.2)]
        tol: f64,
    },
}

fn check_kit(k: &KitArgs) -> Result<tech::Device> {
    if !tech::KITS.contains(&k.kit.as_str()) {
        return Err(arg("--kit", format!("unknown kit '{}'; allowed: {}", k.kit, tech::KITS.join(", "))));
    }
    tech::device(&k.dev).ok_or_else(|| arg("--dev", format!("unknown device '{}'; allowed: {}", k.dev, tech::device_names())))
}

fn sized(s: &SizeArgs) -> Result<(sizing::Fit, sizing::Sized)> {
    let pts = sizing::load_fixture(&s.mismatch)?;
    let fit = sizing::fit(&pts)?;
    let z = sizing::size_unit(&fit, s.sigma_pct, &sizing::UNIT_BOUNDS)?;
    Ok((fit, z))
}

/// Writes the cell's three views and says what was written.
fn write(cell: &eisen_loom::cell::Cell, out: &std::path::Path) -> Result<()> {
    for f in views::write_views(cell, out)? {
        println!("wrote {}", f.display());
    }
    println!("area_um2 = {:.3}", cell.area_um2());
    Ok(())
}

fn run(cli: Cli) -> Result<()> {
    match cli.cmd {
        Cmd::Prim { prim: Prim::Isrc { kit, size, l2, out } } => {
            let dev = check_kit(&kit)?;
            if !(l2.is_finite() && l2 > 0.0) || nm(l2) % eisen_loom::geom::GRID_NM != 0 {
                return Err(arg("--l2", format!("{} is not a positive length on the 0.005 um grid", l2)));
            }
            let (_, z) = sized(&size)?;
            let cell = isrc_cas(dev, IsrcSize { w_nm: z.w_nm, l1_nm: z.l_nm, l2_nm: nm(l2) })?;
            write(&cell, &out)?;
        }
        Cmd::Prim { prim: Prim::Mos { kit, w, l, nf, name, out } } => {
            let dev = check_kit(&kit)?;
            for (a, v) in [("--w", w), ("--l", l)] {
                if !(v.is_finite() && v > 0.0) || nm(v) % eisen_loom::geom::GRID_NM != 0 {
                    return Err(arg(a, format!("{} is not a positive length on the 0.005 um grid", v)));
                }
            }
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                return Err(arg("--name", format!("'{}': letters, digits and _ only", name)));
            }
            let cell = eisen_loom::prim::mos::mos_cell(&name, dev, nm(w), nm(l), nf).map_err(|e| match e {
                eisen_loom::Error::Layout(m) => arg("--w/--l/--nf", m),
                other => other,
            })?;
            write(&cell, &out.unwrap_or_else(|| PathBuf::from("build").join(&name)))?;
        }
        Cmd::Sizing { cmd: SizingCmd::Unit { size } } => {
            let (fit, z) = sized(&size)?;
            for (r, a) in &fit.by_ratio {
                println!("a_pct_um_at_ratio_{:.3} = {:.4}", r, a);
            }
            println!("fit_worst_residual = {:.4}", fit.worst_residual);
            println!("w_um = {}", z.w_nm as f64 / 1000.0);
            println!("l_um = {}", z.l_nm as f64 / 1000.0);
            println!("predicted_sigma_pct = {:.4}", z.predicted_pct);
            println!("predicted_bench_sigma_pct = {:.4}", sizing::with_replica(z.predicted_pct, 16));
        }
        Cmd::Sizing { cmd: SizingCmd::Compare { size, from, row, replica, tol } } => {
            let (_, z) = sized(&size)?;
            let measured_pct = sizing::read_sigma_pct(&from, &row)?;
            let p = sizing::with_replica(z.predicted_pct, replica);
            let d = sizing::compare(p, measured_pct, tol)?;
            println!("predicted_bench_sigma_pct = {:.4}", p);
            println!("measured_sigma_pct = {:.4}", measured_pct);
            println!("difference_pct = {:+.2}", 100.0 * d);
        }
    }
    Ok(())
}

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(c) => c,
        Err(e) => {
            use clap::error::ErrorKind;
            if matches!(e.kind(), ErrorKind::DisplayHelp | ErrorKind::DisplayVersion) {
                let _ = e.print();
                return ExitCode::SUCCESS;
            }
            if e.kind() == ErrorKind::DisplayHelpOnMissingArgumentOrSubcommand {
                eprintln!("error: a command is required; see eisen-loom --help");
                return ExitCode::from(2);
            }
            // One line: clap's first line names the argument and what is wrong.
            let text = e.render().to_string();
            eprintln!("{}", text.lines().next().unwrap_or("error: bad arguments"));
            return ExitCode::from(2);
        }
    };
    match run(cli) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("{}", e);
            ExitCode::from(2)
        }
    }
}
