//! irsmith: characterise cells with ngspice, fit the Eq. (1) surrogate, and
//! write predicted Liberty; `check` runs the sign-off gates.
use clap::{Parser, Subcommand};
use irsmith::flow::{self, Paths};
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "irsmith", version, about = "Predict sky130 Liberty delay, internal-power and leakage tables of a cell variant from quadratic fits to each cell's training runs of ngspice (112 to 209 runs a cell for the committed cells; model.json records each cell's count). A variant library holds only the entries within the specification's held-out limits: on the committed run of every cell that leaves out the delay tables (cell_rise, cell_fall) of dlxtp_1, inv_4, nand2_1, nand3_1, o21ai_1 and xnor2_1 (mux2i_1 keeps 5 of its 6 arcs); README, \"The ends of the range\", and UNMET.md")]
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
    /// Run ngspice on a set of design points (nominal, train, holdout, corners, vertices, all; pairs and pairs-check for `pairs`; select and the latch constraints' train-study for `study`).
    Characterise {
        #[arg(long, default_value = "all")]
        set: String,
        /// Cells, comma-separated (default: every cell). A cell named twice
        /// runs once. Their results replace theirs in <out>/results/<set>.json;
        /// the other cells' results there stay.
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// Instead of --cells: the cells of a sample, `all` or `ci` (the CI
        /// sample, SPEC.md "The CI sample"); for the sets pairs and
        /// pairs-check, the sample's pair-fit cells (ci: nand2_1).
        #[arg(long, conflicts_with = "cells")]
        sample: Option<String>,
        /// Parallel ngspice workers (one thread each).
        #[arg(long, short = 'j', default_value_t = 2)]
        jobs: usize,
    },
    /// Fit the quadratic surrogate of every response from nominal + training runs.
    Fit {
        /// The cells to model: `all` (every cell of cells/) or `ci` (the CI
        /// sample, SPEC.md "The CI sample"); recorded in model.json.
        #[arg(long, default_value = "all")]
        sample: String,
    },
    /// Judge every Liberty entry of every modelled cell at the held-out
    /// points, the dVth pair corners and the vertices of the coded box
    /// against direct runs; write out/verdicts.json.
    Validate {
        /// Parallel ngspice workers (one thread each).
        #[arg(long, short = 'j', default_value_t = 2)]
        jobs: usize,
    },
    /// Write the predicted Liberty of a variant point, one file per cell;
    /// the entries whose verdict misses are left out.
    #[command(after_help = irsmith::variant::PREDICT_HELP)]
    Predict {
        /// Threshold-voltage shift of every PMOS, with its unit: -100mV..100mV [nominal 0mV].
        #[arg(long = "dvth-p", help_heading = "Variant point", value_name = "SHIFT", allow_hyphen_values = true)]
        dvth_p: Option<String>,
        /// Threshold-voltage shift of every NMOS, with its unit: -100mV..100mV [nominal 0mV].
        #[arg(long = "dvth-n", help_heading = "Variant point", value_name = "SHIFT", allow_hyphen_values = true)]
        dvth_n: Option<String>,
        /// Channel-length ratio of every PMOS: 1.00..1.10 [nominal 1.00].
        #[arg(long = "l-p", help_heading = "Variant point", value_name = "RATIO", allow_hyphen_values = true)]
        l_p: Option<String>,
        /// Channel-length ratio of every NMOS: 1.00..1.10 [nominal 1.00].
        #[arg(long = "l-n", help_heading = "Variant point", value_name = "RATIO", allow_hyphen_values = true)]
        l_n: Option<String>,
        /// Channel-width ratio of every PMOS: 0.90..1.10 [nominal 1.00].
        #[arg(long = "w-p", help_heading = "Variant point", value_name = "RATIO", allow_hyphen_values = true)]
        w_p: Option<String>,
        /// Channel-width ratio of every NMOS: 0.90..1.10 [nominal 1.00].
        #[arg(long = "w-n", help_heading = "Variant point", value_name = "RATIO", allow_hyphen_values = true)]
        w_n: Option<String>,
        /// The point in coded units instead, six values in -1..1 (dVth P, dVth N, L P, L N, W P, W N) [nominal 0,0,-1,-1,0,0].
        #[arg(long, help_heading = "Variant point", value_name = "X1,..,X6", value_delimiter = ',', allow_hyphen_values = true)]
        point: Vec<String>,
        /// Output folder for the .lib files (default <out>/lib at the nominal point, <out>/lib-variants/<name> elsewhere).
        #[arg(long)]
        lib_dir: Option<PathBuf>,
    },
    /// Write the Liberty of the nominal run itself into <out>/lib (one file
    /// per cell, from results/nominal.json and a latch's
    /// results/constraints_nominal.json): what predict writes at the nominal
    /// point, with no model or training set.
    NominalLib,
    /// Merge per-cell Liberty files into one library.
    Merge {
        #[arg(long, short = 'o')]
        output: PathBuf,
        #[arg(long, default_value = irsmith::predict::liberty_out::MERGED_LIB_NAME)]
        name: String,
        files: Vec<PathBuf>,
    },
    /// Compare training designs and fit choices on the selection set
    /// (needs results of the sets pool, select, edges, dvends, score and
    /// nominal).
    Study {
        /// Compare only the leakage splits, on the selection set (needs
        /// results of the sets nominal, train and select).
        #[arg(long)]
        leakage: bool,
        /// Compare only the latch constraints' training designs, on the
        /// selection set (needs the latch constraints of the sets nominal,
        /// train-study and select).
        #[arg(long, conflicts_with = "leakage")]
        constraints: bool,
        /// Compare the per-cell training designs (doe::DESIGN_CANDIDATES) on
        /// the selection set, the edge points and the dVth-pair end points
        /// (needs results of the sets pool, select, edges, dvends and
        /// nominal).
        #[arg(long, conflicts_with_all = ["leakage", "constraints"])]
        designs: bool,
    },
    /// Write the compass (out/reports/coverage.md): one row per cell x arc
    /// type x corner x format written, with its held-out and kit error.
    Coverage {
        /// Parallel ngspice workers for the hvt copies of the kit rule.
        #[arg(long, short = 'j', default_value_t = 2)]
        jobs: usize,
    },
    /// Measure ngspice CPU, fresh (a temporary cache per step): each cell's
    /// one full characterisation at the nominal point, its training and
    /// validation in units of that (the surrogate's cost in full sweeps),
    /// and predict's time for the sample variant against one full
    /// characterisation of the modelled cells (<out>/reports/bench.txt).
    /// A benchmark: nothing is judged.
    Bench {
        /// Cells, comma-separated (default: every cell).
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// nominal (one full characterisation per cell, always run), fit
        /// (training design, held-out points, dVth pair corners and box
        /// vertices),
        /// predict (needs this --out's model.json and verdicts.json).
        #[arg(long, value_delimiter = ',', default_value = "nominal,fit,predict")]
        sets: Vec<String>,
        /// Instead: one full characterisation of each cell at the tt, ss
        /// and ff model sections, CPU-s and the ratio to tt
        /// (<out>/reports/bench-corners.txt); a cost measurement only, no
        /// Liberty is written at ss or ff.
        #[arg(long, conflicts_with = "sets")]
        corners: bool,
        /// With --corners: the grids run at ss and ff, `tt` (the tt
        /// Liberty's) and `own` (the corner Liberty's) [default: both].
        #[arg(long, value_delimiter = ',', requires = "corners")]
        grids: Vec<String>,
        /// Parallel ngspice workers (one thread each).
        #[arg(long, short = 'j', default_value_t = 2)]
        jobs: usize,
    },
    /// The one-variable-pair fits after the paper's Tables 4 and 5 (needs
    /// results of the sets nominal, train, pairs and pairs-check, and
    /// model.json): out/reports/pairs.json, pairs.txt, pairs.md and a
    /// contour map per cell and pair.
    Pairs {
        /// The cells: `all` (every cell) or `ci` (nand2_1, SPEC.md "The CI sample").
        #[arg(long, default_value = "all")]
        sample: String,
    },
    /// Run sign-off gates (all, or one by name); each gate's report goes
    /// to out/reports/check/<gate>.txt, apart from the products' reports.
    Check {
        #[arg(default_value = "all")]
        gate: String,
        #[arg(long, short = 'j', default_value_t = 2)]
        jobs: usize,
    },
}

fn run(cli: Cli) -> Result<(), String> {
    let paths = Paths::new(&cli.root, &cli.out, &cli.cache);
    // The cell set of this root (cells/*.toml beside their netlists).
    irsmith::cells::init(&paths.root)?;
    match cli.cmd {
        Cmd::Characterise { set, cells, sample, jobs } => {
            let cells = match sample {
                // The pair sets run the sample's pair-fit cells.
                Some(s) if [irsmith::pairs::GRID_SET, irsmith::pairs::CHECK_SET].contains(&set.as_str()) => irsmith::scope::Scope::parse(&s)?.pair_cells()?,
                Some(s) => irsmith::scope::Scope::parse(&s)?.cells()?,
                None => flow::select_cells(&cells)?,
            };
            let sets: Vec<String> = if set == "all" { flow::SETS.iter().map(|s| s.to_string()).collect() } else { vec![set] };
            for s in sets {
                if !flow::CONSTRAINT_ONLY_SETS.contains(&s.as_str()) {
                    let st = flow::characterise(&paths, &cli.kit, cells.clone(), &s, jobs, true)?;
                    let line = format!("set {s}: {} ngspice jobs, {} run, {} from cache, wall {:.1} s, {} workers", st.jobs, st.ran, st.cached, st.wall_s, jobs);
                    println!("{line}");
                    flow::append_run_log(&paths, &line)?;
                }
                if let Some(c) = flow::characterise_constraints(&paths, &cli.kit, cells.clone(), &s, jobs, true)? {
                    let line = format!("set {s} latch constraints: {} rounds, {} ngspice jobs, {} run, {} from cache, wall {:.1} s, {} workers, {} seeded brackets widened", c.rounds, c.jobs, c.ran, c.cached, c.wall_s, jobs, c.widened);
                    println!("{line}");
                    flow::append_run_log(&paths, &line)?;
                }
            }
            Ok(())
        }
        Cmd::Fit { sample } => {
            let models = flow::fit(&paths, irsmith::scope::Scope::parse(&sample)?)?;
            let text = flow::fit_report(&models)?;
            print!("{text}");
            flow::write_atomic(&paths.report("fit.txt")?, &text)
        }
        Cmd::Validate { jobs } => {
            let (v, lines) = irsmith::validate::validate(&paths, &cli.kit, jobs)?;
            for l in lines {
                println!("{l}");
            }
            for e in &v.verdicts {
                println!("{} {}", if e.pass { "PASS" } else { "MISS" }, e.describe());
            }
            println!("verdicts: {} entries, {} miss; wrote {}", v.verdicts.len(), v.missed().len(), irsmith::validate::verdicts::verdicts_path(&paths).display());
            // Each miss as its row of UNMET.md's table "Left out of the
            // written library", which the verdicts gate compares with these
            // verdicts figure by figure.
            for e in v.missed() {
                println!("UNMET.md row: {}", e.unmet_row()?);
            }
            Ok(())
        }
        Cmd::Predict { dvth_p, dvth_n, l_p, l_n, w_p, w_n, point, lib_dir } => {
            use irsmith::variant;
            let x = variant::resolve(&variant::PointArgs { point, physical: [dvth_p, dvth_n, l_p, l_n, w_p, w_n] })?;
            println!("point (physical): {}", variant::describe_physical(&x));
            println!("point (coded):    {}", variant::describe_coded(&x));
            let dir = lib_dir.unwrap_or_else(|| flow::default_lib_dir(&paths, &x));
            for f in flow::predict(&paths, &cli.kit, &x, &dir)? {
                println!("wrote {}", f.display());
            }
            Ok(())
        }
        Cmd::NominalLib => {
            for f in irsmith::predict::nominal::write_nominal_library(&paths, &cli.kit, &paths.lib_dir())? {
                println!("wrote {}", f.display());
            }
            Ok(())
        }
        Cmd::Merge { output, name, files } => {
            flow::merge(&files, &name, &output)?;
            println!("wrote {}", output.display());
            Ok(())
        }
        Cmd::Study { leakage, constraints, designs } => {
            let (text, file) = if designs {
                (irsmith::study::run_design_study(&paths)?, "study-designs.txt")
            } else if constraints {
                (irsmith::study::run_constraint_study(&paths)?, "study-constraints.txt")
            } else if leakage {
                (irsmith::study::run_leakage_study(&paths)?, "study-leakage.txt")
            } else {
                (irsmith::study::run_study(&paths)?, "study.txt")
            };
            print!("{text}");
            flow::write_atomic(&paths.report(file)?, &text)
        }
        Cmd::Coverage { jobs } => {
            let kit = irsmith::deck::Kit::locate(&cli.kit)?;
            let text = irsmith::check::coverage::coverage(&paths, &kit, jobs)?;
            let p = paths.report("coverage.md")?;
            flow::write_atomic(&p, &text)?;
            println!("wrote {}", p.display());
            Ok(())
        }
        Cmd::Bench { cells, sets, corners, grids, jobs } => {
            let text = if corners { irsmith::bench::run_corners(&paths, &cli.kit, &cells, &grids, jobs)? } else { irsmith::bench::run(&paths, &cli.kit, &cells, &sets, jobs)? };
            print!("{text}");
            Ok(())
        }
        Cmd::Pairs { sample } => {
            let f = irsmith::pairs::run(&paths, irsmith::scope::Scope::parse(&sample)?)?;
            print!("{}", irsmith::pairs::report::summary(&f));
            println!("wrote {}", irsmith::pairs::pairs_path(&paths)?.display());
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
