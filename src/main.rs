//! irsmith: characterise cells with ngspice, fit the Eq. (1) surrogate, and
//! write predicted Liberty; `check` runs the sign-off gates.
use clap::{Parser, Subcommand};
use irsmith::flow::{self, Paths};
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "irsmith", version, about = "Predict sky130 Liberty delay, internal-power and leakage tables from a few ngspice runs")]
struct Cli {
    /// Project root (cells/, decks/ live here).
    #[arg(long, global = true, default_value = ".")]
    root: PathBuf,
    /// Output folder for results, model, Liberty and reports.
    #[arg(long, global = true, default_value = "out")]
    out: PathBuf,
    /// Simulation cache folder.
    #[arg(long, global = true, default_value = "cache")]
    cache: PathBuf,
    /// Process kit under $PDK_ROOT.
    #[arg(long, global = true, default_value = "sky130A")]
    kit: String,
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Run ngspice on a set of design points (nominal, train, holdout, corners, all).
    Characterise {
        #[arg(long, default_value = "all")]
        set: String,
        /// Cells (default: every cell).
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// Parallel ngspice workers (one thread each).
        #[arg(long, short = 'j', default_value_t = 2)]
        jobs: usize,
    },
    /// Fit the quadratic surrogate of every response from nominal + training runs.
    Fit,
    /// Judge every Liberty entry of every modelled cell at the held-out and
    /// dVth pair-corner points against direct runs; write out/verdicts.json.
    Validate {
        /// Parallel ngspice workers (one thread each).
        #[arg(long, short = 'j', default_value_t = 2)]
        jobs: usize,
    },
    /// Write the predicted Liberty of a variant point, one file per cell;
    /// the entries whose verdict misses are left out.
    Predict {
        /// Coded point x1..x6 in [-1, 1] (dVthP, dVthN, LrP, LrN, WrP, WrN); default nominal.
        #[arg(long, value_delimiter = ',', allow_hyphen_values = true)]
        point: Vec<f64>,
        /// Output folder for the .lib files (default <out>/lib).
        #[arg(long)]
        lib_dir: Option<PathBuf>,
    },
    /// Merge per-cell Liberty files into one library.
    Merge {
        #[arg(long, short = 'o')]
        output: PathBuf,
        #[arg(long, default_value = "irsmith_tt_025C_1v80")]
        name: String,
        files: Vec<PathBuf>,
    },
    /// Run sign-off gates (all, or one by name).
    Check {
        #[arg(default_value = "all")]
        gate: String,
        #[arg(long, short = 'j', default_value_t = 2)]
        jobs: usize,
    },
}

fn run(cli: Cli) -> Result<(), String> {
    let paths = Paths::new(&cli.root, &cli.out, &cli.cache);
    match cli.cmd {
        Cmd::Characterise { set, cells, jobs } => {
            let cells = flow::select_cells(&cells)?;
            let sets: Vec<String> = if set == "all" { flow::SETS.iter().map(|s| s.to_string()).collect() } else { vec![set] };
            for s in sets {
                let st = flow::characterise(&paths, &cli.kit, cells.clone(), &s, jobs, true)?;
                let line = format!("set {s}: {} ngspice jobs, {} run, {} from cache, wall {:.1} s, {} workers", st.jobs, st.ran, st.cached, st.wall_s, jobs);
                println!("{line}");
                flow::append_run_log(&paths, &line)?;
            }
            Ok(())
        }
        Cmd::Fit => {
            let models = flow::fit(&paths)?;
            let text = flow::fit_report(&models)?;
            print!("{text}");
            flow::write_atomic(&paths.reports().join("fit.txt"), &text)
        }
        Cmd::Validate { jobs } => {
            let (v, lines) = irsmith::check::validate::validate(&paths, &cli.kit, jobs)?;
            for l in lines {
                println!("{l}");
            }
            for e in &v.verdicts {
                println!("{} {}", if e.pass { "PASS" } else { "MISS" }, e.describe());
            }
            println!("verdicts: {} entries, {} miss; wrote {}", v.verdicts.len(), v.missed().len(), irsmith::check::verdicts::verdicts_path(&paths).display());
            Ok(())
        }
        Cmd::Predict { point, lib_dir } => {
            let x = if point.is_empty() {
                irsmith::point::Coded::NOMINAL
            } else {
                let a: [f64; 6] = point.as_slice().try_into().map_err(|_| format!("--point needs 6 coded values, got {}", point.len()))?;
                irsmith::point::Coded(a)
            };
            if !x.in_range() {
                return Err(format!("--point {:?} is outside the fitted range [-1, 1]", x.0));
            }
            let dir = lib_dir.unwrap_or_else(|| paths.lib_dir());
            for f in flow::predict(&paths, &cli.kit, &x, &dir)? {
                println!("wrote {}", f.display());
            }
            Ok(())
        }
        Cmd::Merge { output, name, files } => {
            flow::merge(&files, &name, &output)?;
            println!("wrote {}", output.display());
            Ok(())
        }
        Cmd::Check { gate, jobs } => irsmith::check::run_gates(&paths, &cli.kit, &gate, jobs),
    }
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("irsmith: error: {e}");
            ExitCode::FAILURE
        }
    }
}
