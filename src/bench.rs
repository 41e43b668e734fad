//! `irsmith bench`: what the surrogate costs and what it saves, measured.
//!
//! A benchmark, not a test: no figure here is judged. For each cell it runs,
//! fresh, one full characterisation at the nominal point (every deck of the
//! cell; a latch's constraint search on a line of its own), and the training
//! and validation the surrogate needs before its first prediction (the
//! training design, the held-out points and the dVth pair corners; a latch's
//! constraint runs at their points too), and gives the latter in units of
//! the former: the surrogate's cost in full sweeps. Then it times `predict`
//! writing the variant library of every modelled cell at the committed
//! sample's variant point, against one full characterisation of those cells.
//!
//! `--corners` instead runs one full characterisation of each cell at the
//! tt, ss and ff sections of the kit's combined model library, for the cost
//! of those corners only: no Liberty is written at ss or ff.
//!
//! CPU is the user + system time of the ngspice children, read with
//! getrusage(RUSAGE_CHILDREN) before and after each step (one cell's one
//! set): the pool's ngspice processes are this process's children and are
//! reaped before the step returns, and the steps run one after the other.
//! Each step runs in a temporary folder of its own (cache and run folders,
//! removed after), so no result of an earlier run is taken for free; a deck
//! the step itself ran twice (a constraint probe asked again) comes from
//! that step's own cache, as in a fresh `make`, and the table counts it.
use crate::cells::CellDef;
use crate::deck::Kit;
use crate::flow::{self, Paths};
use crate::liberty::{Group, Header};
use crate::sim::cache::Cache;
use crate::sim::characterise::{conditions_from_header, models_for, NamedPoint, Setup};
use crate::sim::constraint::CellConstraints;
use crate::sim::pool::Pool;
use std::path::{Path, PathBuf};
use std::time::Instant;

/// The parts `--sets` names: `nominal` (one full characterisation per
/// cell), `fit` (training and validation), `predict` (the variant library).
pub const BENCH_SETS: [&str; 3] = ["nominal", "fit", "predict"];

/// The sets of the surrogate's training and validation, in the order run.
pub const FIT_SETS: [&str; 4] = ["train", "holdout", "corners", "vertices"];

/// The variant point of the committed variant sample (samples/; the
/// Makefile's VARIANT_ARGS), in `predict`'s physical options.
pub const SAMPLE_VARIANT: [(&str, &str); 2] = [("--dvth-p", "50mV"), ("--l-n", "1.05")];

// ---- CPU clocks ---------------------------------------------------------

#[repr(C)]
struct Timeval {
    tv_sec: std::os::raw::c_long,
    tv_usec: std::os::raw::c_long,
}

/// struct rusage of Linux: two timevals and fourteen longs.
#[repr(C)]
struct Rusage {
    ru_utime: Timeval,
    ru_stime: Timeval,
    _rest: [std::os::raw::c_long; 14],
}

extern "C" {
    fn getrusage(who: std::os::raw::c_int, usage: *mut Rusage) -> std::os::raw::c_int;
}

const RUSAGE_SELF: std::os::raw::c_int = 0;
const RUSAGE_CHILDREN: std::os::raw::c_int = -1;

fn rusage_cpu_s(who: std::os::raw::c_int) -> Result<f64, String> {
    let mut u = Rusage { ru_utime: Timeval { tv_sec: 0, tv_usec: 0 }, ru_stime: Timeval { tv_sec: 0, tv_usec: 0 }, _rest: [0; 14] };
    // SAFETY: getrusage writes one struct rusage, whose layout Rusage is.
    let rc = unsafe { getrusage(who, &mut u) };
    if rc != 0 {
        return Err(format!("getrusage failed: {}", std::io::Error::last_os_error()));
    }
    let t = |v: &Timeval| v.tv_sec as f64 + v.tv_usec as f64 * 1e-6;
    Ok(t(&u.ru_utime) + t(&u.ru_stime))
}

/// User + system CPU seconds of every reaped child of this process.
pub fn children_cpu_s() -> Result<f64, String> {
    rusage_cpu_s(RUSAGE_CHILDREN)
}

/// User + system CPU seconds of this process (all its threads).
pub fn self_cpu_s() -> Result<f64, String> {
    rusage_cpu_s(RUSAGE_SELF)
}

// ---- fresh folders ------------------------------------------------------

/// A folder of its own under the system's temporary folder, removed when
/// dropped (after the step, whether it passed or failed).
pub struct FreshFolder {
    pub path: PathBuf,
}

impl FreshFolder {
    pub fn new(tag: &str) -> Result<FreshFolder, String> {
        use std::sync::atomic::{AtomicUsize, Ordering};
        static N: AtomicUsize = AtomicUsize::new(0);
        let nanos = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map(|d| d.subsec_nanos()).unwrap_or(0);
        let path = std::env::temp_dir().join(format!("irsmith-bench-{tag}-{}-{}-{nanos}", std::process::id(), N.fetch_add(1, Ordering::Relaxed)));
        // create_dir (not _all): a folder that exists already is not ours.
        std::fs::create_dir(&path).map_err(|e| format!("cannot create the bench's temporary folder {}: {e}", path.display()))?;
        Ok(FreshFolder { path })
    }

    /// A pool whose cache and run folders are this folder's, empty.
    fn pool(&self, jobs: usize) -> Pool {
        Pool { workers: jobs, run_root: self.path.join("runs"), cache: Cache::new(self.path.join("cache")), progress: true }
    }
}

impl Drop for FreshFolder {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.path);
    }
}

// ---- steps --------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Part {
    /// The cell's decks (arcs, holding vectors, leakage).
    CellDecks,
    /// A latch's timing-constraint search.
    Constraints,
}

impl Part {
    pub fn label(self) -> &'static str {
        match self {
            Part::CellDecks => "cell decks",
            Part::Constraints => "constraint search",
        }
    }
}

/// One measured step: one cell's one part at one set's points.
#[derive(Clone, Debug, PartialEq)]
pub struct Step {
    pub cell: String,
    pub part: Part,
    pub set: String,
    pub points: usize,
    /// Decks ngspice ran, and decks the step's own fresh cache gave back.
    pub ran: usize,
    pub cached: usize,
    pub cpu_s: f64,
    pub wall_s: f64,
}

/// Run `f` with a pool on a fresh folder and measure the ngspice children's
/// CPU and the wall time around it.
fn measured<T>(jobs: usize, f: impl FnOnce(&Pool) -> Result<T, String>) -> Result<(T, f64, f64), String> {
    let fresh = FreshFolder::new("step")?;
    let pool = fresh.pool(jobs);
    let c0 = children_cpu_s()?;
    let t0 = Instant::now();
    let r = f(&pool)?;
    let wall = t0.elapsed().as_secs_f64();
    let cpu = children_cpu_s()? - c0;
    Ok((r, cpu, wall))
}

/// The points of one cell's set: the project's own point sets (the
/// training set is the cell's own design).
fn cell_points(cell: &CellDef, set: &str) -> Result<Vec<NamedPoint>, String> {
    flow::cell_point_set(set, cell)
}

/// One cell's decks at a set's points, fresh. A failed deck fails the
/// bench, naming it: no figure is given for a step that did not run whole.
fn cell_step(setup: &Setup, cell: &'static CellDef, set: &str, jobs: usize) -> Result<Step, String> {
    let points = cell_points(cell, set)?;
    let mut s = setup.clone();
    s.cells = vec![cell];
    let (stats, cpu_s, wall_s) = measured(jobs, |pool| s.run(pool, &points).map(|(_, st)| st).map_err(|e| e.join("\n")))
        .map_err(|e| format!("bench of cell {} at set {set} failed, no figure: {e}", cell.name))?;
    Ok(Step { cell: cell.name.into(), part: Part::CellDecks, set: set.into(), points: points.len(), ran: stats.ran, cached: stats.cached, cpu_s, wall_s })
}

/// A latch's constraint search at a constraint set's points, fresh;
/// `seeds` as `characterise` gives them (the nominal run's, for every set
/// but the nominal one).
#[allow(clippy::too_many_arguments)]
fn constraint_step(setup: &Setup, lib: &Group, header: &Header, cell: &'static CellDef, set: &str, seeds: Option<&[CellConstraints]>, jobs: usize) -> Result<(Step, Vec<CellConstraints>), String> {
    let points = flow::constraint_point_set(set)?;
    let mut s = setup.clone();
    s.cells = vec![cell];
    let ((cons, stats), cpu_s, wall_s) = measured(jobs, |pool| crate::sim::constraint::run(&s, pool, lib, header, &points, seeds))
        .map_err(|e| format!("bench of cell {}'s constraint search at set {set} failed, no figure: {e}", cell.name))?;
    let step = Step { cell: cell.name.into(), part: Part::Constraints, set: set.into(), points: points.len(), ran: stats.ran, cached: stats.cached, cpu_s, wall_s };
    Ok((step, cons))
}

/// One full characterisation of a cell at the nominal point: its decks,
/// and a latch's constraint search (whose results seed the latch's later
/// constraint sets, as in `characterise`).
fn nominal_steps(setup: &Setup, lib: &Group, header: &Header, cell: &'static CellDef, jobs: usize) -> Result<(Vec<Step>, Option<Vec<CellConstraints>>), String> {
    let mut steps = vec![cell_step(setup, cell, "nominal", jobs)?];
    let mut seeds = None;
    if cell.latch.is_some() {
        let (st, cons) = constraint_step(setup, lib, header, cell, "nominal", None, jobs)?;
        steps.push(st);
        seeds = Some(cons);
    }
    Ok((steps, seeds))
}

// ---- the arithmetic of the table ------------------------------------------

/// A cost in units of one full sweep. A full sweep that took no CPU (or a
/// figure that is not a number) is an error, never an infinite ratio.
pub fn full_sweeps(cost_s: f64, one_sweep_s: f64) -> Result<f64, String> {
    if !(one_sweep_s.is_finite() && one_sweep_s > 0.0) || !(cost_s.is_finite() && cost_s >= 0.0) {
        return Err(format!("cannot express {cost_s} CPU-s in full sweeps of {one_sweep_s} CPU-s"));
    }
    Ok(cost_s / one_sweep_s)
}

/// One full characterisation over predict's time: how many predictions
/// one direct characterisation of the same cells costs.
pub fn speedup(full_s: f64, predict_s: f64) -> Result<f64, String> {
    if !(predict_s.is_finite() && predict_s > 0.0) || !(full_s.is_finite() && full_s > 0.0) {
        return Err(format!("cannot compare a full characterisation of {full_s} s with a prediction of {predict_s} s"));
    }
    Ok(full_s / predict_s)
}

/// The surrogate's cost for one cell and part (or both parts of a latch):
/// CPU-s per set of FIT_SETS, their total and that in full sweeps.
#[derive(Clone, Debug, PartialEq)]
pub struct FitCost {
    pub cell: String,
    /// A part's label, or "cell decks and constraint search".
    pub part: String,
    pub nominal_s: f64,
    /// (set, CPU-s) in FIT_SETS order.
    pub sets: Vec<(String, f64)>,
    pub total_s: f64,
    pub sweeps: f64,
}

/// The one step of `cell`, `part` at `set`; none or two is an error.
fn the_step<'a>(steps: &'a [Step], cell: &str, part: Part, set: &str) -> Result<&'a Step, String> {
    let v: Vec<&Step> = steps.iter().filter(|s| s.cell == cell && s.part == part && s.set == set).collect();
    match v.as_slice() {
        [s] => Ok(s),
        _ => Err(format!("{} steps of cell {cell} {} at set {set}, one expected", v.len(), part.label())),
    }
}

fn fit_cost_of(steps: &[Step], cell: &str, parts: &[Part], label: &str) -> Result<FitCost, String> {
    let mut nominal_s = 0.0;
    let mut sets = Vec::new();
    for p in parts {
        nominal_s += the_step(steps, cell, *p, "nominal")?.cpu_s;
    }
    for set in FIT_SETS {
        let mut cpu = 0.0;
        for p in parts {
            cpu += the_step(steps, cell, *p, set)?.cpu_s;
        }
        sets.push((set.to_string(), cpu));
    }
    let total_s: f64 = sets.iter().map(|s| s.1).sum();
    let sweeps = full_sweeps(total_s, nominal_s).map_err(|e| format!("cell {cell} {label}: {e}"))?;
    Ok(FitCost { cell: cell.into(), part: label.into(), nominal_s, sets, total_s, sweeps })
}

/// The surrogate's cost of every cell with training steps, per part, and
/// for a cell with both parts also both together.
pub fn fit_costs(steps: &[Step]) -> Result<Vec<FitCost>, String> {
    let mut cells: Vec<&str> = Vec::new();
    for s in steps.iter().filter(|s| s.set == "train") {
        if !cells.contains(&s.cell.as_str()) {
            cells.push(&s.cell);
        }
    }
    let mut out = Vec::new();
    for c in cells {
        let parts: Vec<Part> = [Part::CellDecks, Part::Constraints].into_iter().filter(|p| steps.iter().any(|s| s.cell == c && s.part == *p && s.set == "train")).collect();
        for p in &parts {
            out.push(fit_cost_of(steps, c, &[*p], p.label())?);
        }
        if parts.len() > 1 {
            out.push(fit_cost_of(steps, c, &parts, "cell decks and constraint search")?);
        }
    }
    Ok(out)
}

/// One full characterisation of `cells` at the nominal point: the sum of
/// their nominal steps (every part), CPU-s and wall-s. A cell without one
/// is an error.
pub fn full_characterisation(steps: &[Step], cells: &[String]) -> Result<(f64, f64), String> {
    let (mut cpu, mut wall) = (0.0, 0.0);
    for c in cells {
        let mine: Vec<&Step> = steps.iter().filter(|s| &s.cell == c && s.set == "nominal").collect();
        if !mine.iter().any(|s| s.part == Part::CellDecks) {
            return Err(format!("no full characterisation of cell {c} was measured"));
        }
        for s in mine {
            cpu += s.cpu_s;
            wall += s.wall_s;
        }
    }
    Ok((cpu, wall))
}

/// What `predict` took for the variant library.
#[derive(Clone, Debug, PartialEq)]
pub struct PredictTiming {
    /// The options of the point and the point in coded units.
    pub point: String,
    /// The modelled cells (model.json's) and the files written.
    pub cells: Vec<String>,
    pub files: usize,
    pub wall_s: f64,
    pub cpu_s: f64,
}

/// The run a table came from.
#[derive(Clone, Debug, PartialEq)]
pub struct RunInfo {
    pub date: String,
    pub commit: String,
    pub ngspice: String,
    pub jobs: usize,
    pub nproc: String,
    pub load_before: String,
    pub load_after: String,
    pub command: String,
}

pub struct Bench {
    pub run: RunInfo,
    pub sets: Vec<String>,
    pub steps: Vec<Step>,
    pub predict: Option<PredictTiming>,
}

fn run_lines(r: &RunInfo) -> String {
    format!(
        "command: {}\ndate: {}\ncommit: {}\nngspice: {} (`ngspice -v`, the line naming the release)\njobs: {} ngspice workers; host nproc: {}\nload average (1, 5, 15 min) before: {}; after: {}\n",
        r.command, r.date, r.commit, r.ngspice, r.jobs, r.nproc, r.load_before, r.load_after
    )
}

const CPU_NOTE: &str = "CPU-s: user + system seconds of the ngspice processes (getrusage RUSAGE_CHILDREN around each step); wall-s at the jobs above.\nEach step ran its decks fresh, in an empty temporary cache of its own; `cached` counts decks the step asked twice and took from that cache.\n";

fn step_rows(steps: &[Step]) -> String {
    let mut s = format!("{:<9} {:<18} {:<8} {:>6} {:>6} {:>6} {:>10} {:>9}\n", "cell", "part", "set", "points", "ran", "cached", "CPU-s", "wall-s");
    for st in steps {
        s.push_str(&format!("{:<9} {:<18} {:<8} {:>6} {:>6} {:>6} {:>10.2} {:>9.1}\n", st.cell, st.part.label(), st.set, st.points, st.ran, st.cached, st.cpu_s, st.wall_s));
    }
    s
}

/// The table as text (bench.txt and stdout).
pub fn render(b: &Bench) -> Result<String, String> {
    let mut s = String::from("irsmith bench: what one full characterisation, the surrogate's training and validation, and a prediction cost (a benchmark, not a test: nothing here is judged)\n");
    s.push_str(&run_lines(&b.run));
    s.push_str(&format!("sets: {}\n", b.sets.join(", ")));
    s.push_str(CPU_NOTE);
    let nominal: Vec<Step> = b.steps.iter().filter(|x| x.set == "nominal").cloned().collect();
    s.push_str("\n== one full characterisation at the nominal point (a latch's constraint search on a line of its own)\n");
    s.push_str(&step_rows(&nominal));
    let costs = fit_costs(&b.steps)?;
    if !costs.is_empty() {
        s.push_str("\n== training and validation: the training design, the 20 held-out points, the 4 dVth pair corners and the 64 vertices of the coded box (a latch's constraint runs at their points)\n");
        let fit: Vec<Step> = b.steps.iter().filter(|x| x.set != "nominal").cloned().collect();
        s.push_str(&step_rows(&fit));
        s.push_str("\n== the surrogate's cost in full sweeps (training and validation CPU-s / one full characterisation's CPU-s)\n");
        s.push_str(&format!("{:<9} {:<34} {:>10} {:>10} {:>10} {:>10} {:>10} {:>10} {:>12}\n", "cell", "part", "nominal", "train", "holdout", "corners", "vertices", "total", "full sweeps"));
        for c in &costs {
            let set = |k: usize| c.sets.get(k).map(|x| format!("{:.2}", x.1)).unwrap_or_default();
            s.push_str(&format!("{:<9} {:<34} {:>10.2} {:>10} {:>10} {:>10} {:>10} {:>10.2} {:>12.1}\n", c.cell, c.part, c.nominal_s, set(0), set(1), set(2), set(3), c.total_s, c.sweeps));
        }
    }
    if let Some(p) = &b.predict {
        let (full_cpu, full_wall) = full_characterisation(&b.steps, &p.cells)?;
        s.push_str(&format!("\n== predict: the variant library of every modelled cell at {}\n", p.point));
        s.push_str(&format!("modelled cells ({}): {}; files written: {}\n", p.cells.len(), p.cells.join(", "), p.files));
        s.push_str(&format!("predict and write, in-process: wall {:.3} s, CPU {:.3} s (user + system of this process)\n", p.wall_s, p.cpu_s));
        s.push_str(&format!("one full characterisation of those cells (the nominal steps above): {full_cpu:.2} CPU-s, wall {full_wall:.1} s at {} jobs\n", b.run.jobs));
        s.push_str(&format!(
            "ratio, one full characterisation / predict: {:.0} (CPU-s / CPU-s), {:.0} (wall / wall)\n",
            speedup(full_cpu, p.cpu_s)?,
            speedup(full_wall, p.wall_s)?
        ));
    }
    Ok(s)
}

// ---- the run ----------------------------------------------------------------

/// The day and time (UTC) of a Unix time, as `YYYY-MM-DD hh:mm UTC`.
pub fn utc_date(unix_s: u64) -> String {
    let days = (unix_s / 86_400) as i64;
    let rem = unix_s % 86_400;
    // Days to a civil date (the proleptic Gregorian calendar).
    let z = days + 719_468;
    let era = z.div_euclid(146_097);
    let doe = z.rem_euclid(146_097);
    let yoe = (doe - doe / 1460 + doe / 36_524 - doe / 146_096) / 365;
    let doy = doe - (365 * yoe + yoe / 4 - yoe / 100);
    let mp = (5 * doy + 2) / 153;
    let d = doy - (153 * mp + 2) / 5 + 1;
    let m = if mp < 10 { mp + 3 } else { mp - 9 };
    let y = yoe + era * 400 + if m <= 2 { 1 } else { 0 };
    format!("{y:04}-{m:02}-{d:02} {:02}:{:02} UTC", rem / 3600, rem % 3600 / 60)
}

fn now_utc() -> String {
    let s = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map(|d| d.as_secs()).unwrap_or(0);
    utc_date(s)
}

fn load_average() -> String {
    match std::fs::read_to_string("/proc/loadavg") {
        Ok(t) => t.split_whitespace().take(3).collect::<Vec<_>>().join(" "),
        Err(e) => format!("not read (/proc/loadavg: {e})"),
    }
}

fn command_line(cmd: &str, args: &[&str], dir: Option<&Path>) -> Result<String, String> {
    let mut c = std::process::Command::new(cmd);
    c.args(args);
    if let Some(d) = dir {
        c.current_dir(d);
    }
    let out = c.output().map_err(|e| format!("cannot run {cmd}: {e}"))?;
    if !out.status.success() {
        return Err(format!("{cmd} {} exited with {:?}", args.join(" "), out.status.code()));
    }
    Ok(String::from_utf8_lossy(&out.stdout).trim().to_string())
}

/// The commit of the project folder, and whether its tracked files differ
/// from it; said plainly when git cannot tell.
fn commit_of(root: &Path) -> String {
    match command_line("git", &["rev-parse", "--short", "HEAD"], Some(root)) {
        Ok(c) => match command_line("git", &["status", "--porcelain", "--untracked-files=no"], Some(root)) {
            Ok(s) if s.is_empty() => c,
            Ok(_) => format!("{c} with uncommitted changes"),
            Err(e) => format!("{c} (status not read: {e})"),
        },
        Err(e) => format!("not read ({e})"),
    }
}

/// Read before any step runs (child processes of its own stay out of the
/// steps' CPU).
fn run_info(paths: &Paths, jobs: usize, command: String) -> Result<RunInfo, String> {
    let ngspice = crate::sim::ngspice::version_major(&crate::sim::ngspice::ngspice_version()?)?.1;
    let nproc = command_line("nproc", &[], None)?;
    Ok(RunInfo { date: now_utc(), commit: commit_of(&paths.root), ngspice, jobs, nproc, load_before: load_average(), load_after: String::new(), command })
}

/// The bench's sets from `--sets`: each one known; `nominal` always runs
/// (the other figures are in its units).
pub fn parse_sets(given: &[String]) -> Result<Vec<String>, String> {
    let mut out = vec!["nominal".to_string()];
    for g in given {
        if !BENCH_SETS.contains(&g.as_str()) {
            return Err(format!("unknown bench set '{g}' (known: {})", BENCH_SETS.join(", ")));
        }
        if !out.contains(g) {
            out.push(g.clone());
        }
    }
    out.sort_by_key(|s| BENCH_SETS.iter().position(|b| b == s));
    Ok(out)
}

/// The modelled cells, checked as `predict` checks them, before anything is
/// measured: the model and its verdicts must be this --out's.
fn modelled_cells(paths: &Paths) -> Result<Vec<String>, String> {
    let hint = "the predict part of the bench times `irsmith predict` on this --out's model: run `make` (or characterise, fit and validate) with it first, or leave predict out (--sets nominal,fit)";
    let (file, sha) = flow::read_model_file(&paths.model()).map_err(|e| format!("{e}; {hint}"))?;
    crate::validate::verdicts::read_verdicts(paths, &file.cells, &sha).map_err(|e| format!("{e}; {hint}"))?;
    Ok(file.cells.iter().map(|m| m.cell.clone()).collect())
}

/// `predict` of the sample variant, in-process, into a temporary folder.
fn time_predict(paths: &Paths, kit: &str, cells: Vec<String>) -> Result<PredictTiming, String> {
    let mut physical: [Option<String>; crate::point::NVAR] = Default::default();
    for (flag, v) in SAMPLE_VARIANT {
        let k = crate::variant::VARS.iter().position(|x| x.flag == flag).ok_or_else(|| format!("no variable {flag}"))?;
        physical[k] = Some(v.to_string());
    }
    let x = crate::variant::resolve(&crate::variant::PointArgs { point: Vec::new(), physical })?;
    let dir = FreshFolder::new("predict")?;
    let c0 = self_cpu_s()?;
    let t0 = Instant::now();
    let files = flow::predict(paths, kit, &x, &dir.path.join("lib"))?;
    let wall_s = t0.elapsed().as_secs_f64();
    let cpu_s = self_cpu_s()? - c0;
    let opts: Vec<String> = SAMPLE_VARIANT.iter().map(|(f, v)| format!("{f} {v}")).collect();
    Ok(PredictTiming { point: format!("{} (coded {})", opts.join(" "), crate::variant::describe_coded(&x)), cells, files: files.len(), wall_s, cpu_s })
}

/// The whole bench: the table's text, also written to
/// <out>/reports/bench.txt.
pub fn run(paths: &Paths, kit_name: &str, cell_names: &[String], sets: &[String], jobs: usize) -> Result<String, String> {
    let cells = flow::select_cells(cell_names)?;
    let sets = parse_sets(sets)?;
    let modelled = if sets.iter().any(|s| s == "predict") { Some(modelled_cells(paths)?) } else { None };
    let command = format!("irsmith bench --cells {} --sets {} -j {jobs}", cells.iter().map(|c| c.name).collect::<Vec<_>>().join(","), sets.join(","));
    let mut info = run_info(paths, jobs, command)?;
    let kit = Kit::locate(kit_name)?;
    // Every cell's setup at once (predict's cells too), read before any step.
    let mut all: Vec<&'static CellDef> = cells.clone();
    for m in modelled.iter().flatten() {
        let c = crate::cells::find(m).ok_or_else(|| format!("{}: model of unknown cell {m}", paths.model().display()))?;
        if !all.iter().any(|a| a.name == c.name) {
            all.push(c);
        }
    }
    let (setup, header, lib) = Setup::from_kit(kit, &paths.root, all)?;
    let mut steps = Vec::new();
    let mut seeds: Vec<(&str, Vec<CellConstraints>)> = Vec::new();
    for c in &cells {
        let (st, sd) = nominal_steps(&setup, &lib, &header, c, jobs)?;
        steps.extend(st);
        if let Some(sd) = sd {
            seeds.push((c.name, sd));
        }
    }
    if sets.iter().any(|s| s == "fit") {
        for c in &cells {
            for set in FIT_SETS {
                steps.push(cell_step(&setup, c, set, jobs)?);
            }
            if let Some((_, sd)) = seeds.iter().find(|(n, _)| *n == c.name) {
                for set in FIT_SETS {
                    steps.push(constraint_step(&setup, &lib, &header, c, set, Some(sd), jobs)?.0);
                }
            }
        }
    }
    let mut predict = None;
    if let Some(m) = modelled {
        // The modelled cells the cells above left out get their full
        // characterisation here, for the ratio.
        for name in &m {
            if !steps.iter().any(|s| &s.cell == name && s.set == "nominal") {
                let c = crate::cells::find(name).expect("checked above");
                steps.extend(nominal_steps(&setup, &lib, &header, c, jobs)?.0);
            }
        }
        predict = Some(time_predict(paths, kit_name, m)?);
    }
    info.load_after = load_average();
    let text = render(&Bench { run: info, sets, steps, predict })?;
    flow::write_atomic(&paths.report("bench.txt")?, &text)?;
    Ok(text)
}

// ---- corners ------------------------------------------------------------------

/// A corner of the kit: its section of the combined model library, and the
/// sky130_fd_sc_hd Liberty of the conditions it is run at (voltage and
/// temperature read from that file's header), with the figures
/// for when the kit has no such file.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CornerDef {
    pub section: &'static str,
    /// The Liberty's corner name (sky130_fd_sc_hd__<liberty>.lib).
    pub liberty: &'static str,
    /// (V, C) used when that Liberty is absent: the figures issue 12 states.
    pub fallback: (f64, f64),
}

pub const CORNERS: [CornerDef; 3] = [
    CornerDef { section: "tt", liberty: "tt_025C_1v80", fallback: (1.80, 25.0) },
    CornerDef { section: "ss", liberty: "ss_100C_1v60", fallback: (1.60, 100.0) },
    CornerDef { section: "ff", liberty: "ff_n40C_1v95", fallback: (1.95, -40.0) },
];

/// Where a corner run's grid came from.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum GridFrom {
    /// The tt Liberty's index_1/index_2 (the decks as at tt but for the
    /// model section and the conditions).
    Tt,
    /// The corner's own Liberty's (what a library of that corner would run).
    Own,
}

/// The grids of `--grids` (`tt`, `own`), each once, in that order; none
/// named is both.
pub fn parse_grids(given: &[String]) -> Result<Vec<GridFrom>, String> {
    let mut out = Vec::new();
    for g in given {
        let v = match g.as_str() {
            "tt" => GridFrom::Tt,
            "own" => GridFrom::Own,
            other => return Err(format!("unknown grid '{other}' (tt, own)")),
        };
        if !out.contains(&v) {
            out.push(v);
        }
    }
    if out.is_empty() {
        out = vec![GridFrom::Tt, GridFrom::Own];
    }
    out.sort_by_key(|g| *g == GridFrom::Own);
    Ok(out)
}

fn grid_name(g: GridFrom) -> &'static str {
    match g {
        GridFrom::Tt => "tt",
        GridFrom::Own => "own",
    }
}

/// A run of the corner bench: which corner, grid and conditions.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerRun {
    pub corner: &'static str,
    pub grid: GridFrom,
    pub vdd: f64,
    pub temp_c: f64,
    /// Where the voltage and temperature came from.
    pub source: String,
}

/// The setup of `tt` moved to another corner: the same netlists and the
/// same deck code, with the corner section's model subset and the corner
/// Liberty's conditions (and, for GridFrom::Own, its grids). `tt` is not
/// changed, so its decks stay byte for byte. Returns the Liberty (and its
/// header) a latch's constraint grids are read from.
pub fn corner_setup(tt: &Setup, tt_lib: &Group, tt_header: &Header, c: &CornerDef, grid: GridFrom) -> Result<(Setup, Group, Header, CornerRun), String> {
    let path = tt.kit.root.join(format!("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib", c.liberty));
    let mut s = tt.clone();
    let (lib, header, source) = if path.is_file() {
        let (lib, header) = crate::liberty::read_library(&path).map_err(|e| e.to_string())?;
        s.cond = conditions_from_header(&header, c.section);
        s.split = header.switching_power_split_model;
        (lib, header, format!("nom_voltage and nom_temperature of the kit's sky130_fd_sc_hd__{}.lib", c.liberty))
    } else {
        if grid == GridFrom::Own {
            return Err(format!("the kit has no {}: no grid of corner {} to run", path.display(), c.section));
        }
        s.cond.vdd = c.fallback.0;
        s.cond.temp_c = c.fallback.1;
        s.cond.corner = c.section.to_string();
        (tt_lib.clone(), tt_header.clone(), format!("issue 12's figures (the kit has no sky130_fd_sc_hd__{}.lib); thresholds from the tt Liberty", c.liberty))
    };
    s.models = models_for(&s.kit, c.section, s.netlists.values())?;
    let (lib, header) = match grid {
        GridFrom::Tt => (tt_lib.clone(), tt_header.clone()),
        GridFrom::Own => {
            for cell in &s.cells {
                let (slews, loads) = crate::liberty::cell_grid(&lib, cell.kit_name).map_err(|e| e.to_string())?;
                s.grids.insert(cell.name.to_string(), crate::deck::Grid { slews, loads });
            }
            (lib, header)
        }
    };
    let run = CornerRun { corner: c.section, grid, vdd: s.cond.vdd, temp_c: s.cond.temp_c, source };
    Ok((s, lib, header, run))
}

/// One row of the corner bench.
#[derive(Clone, Debug, PartialEq)]
pub struct CornerRow {
    pub run: CornerRun,
    pub step: Step,
}

/// The ratio of each row to the tt row of its cell and part.
pub fn corner_ratio(rows: &[CornerRow], r: &CornerRow) -> Result<f64, String> {
    let tt = rows
        .iter()
        .find(|x| x.run.corner == "tt" && x.step.cell == r.step.cell && x.step.part == r.step.part)
        .ok_or_else(|| format!("no tt run of cell {} {}", r.step.cell, r.step.part.label()))?;
    full_sweeps(r.step.cpu_s, tt.step.cpu_s)
}

pub fn render_corners(info: &RunInfo, rows: &[CornerRow]) -> Result<String, String> {
    let mut s = String::from("irsmith bench --corners: ngspice CPU of one full characterisation (nominal point) at the tt, ss and ff sections of the kit's combined model library.\nA cost measurement only: no Liberty is written at ss or ff (those corners are a later issue), and nothing here is judged.\n");
    s.push_str(&run_lines(info));
    s.push_str(CPU_NOTE);
    s.push_str("grid `tt`: the tt Liberty's index_1/index_2 (the decks as at tt but for the model section, the voltage and the temperature); grid `own`: the corner Liberty's own index_1/index_2, what a library of that corner would run.\n\n");
    s.push_str("conditions:\n");
    let mut seen: Vec<&str> = Vec::new();
    for r in rows {
        if !seen.contains(&r.run.corner) {
            seen.push(r.run.corner);
            s.push_str(&format!("  {:<3} section {:<3} {:.2} V, {} C: {}\n", r.run.corner, r.run.corner, r.run.vdd, r.run.temp_c, r.run.source));
        }
    }
    s.push_str(&format!("\n{:<9} {:<18} {:<6} {:<5} {:>6} {:>6} {:>10} {:>9} {:>8}\n", "cell", "part", "corner", "grid", "ran", "cached", "CPU-s", "wall-s", "/ tt"));
    for r in rows {
        let g = grid_name(r.run.grid);
        s.push_str(&format!(
            "{:<9} {:<18} {:<6} {:<5} {:>6} {:>6} {:>10.2} {:>9.1} {:>8.3}\n",
            r.step.cell,
            r.step.part.label(),
            r.run.corner,
            g,
            r.step.ran,
            r.step.cached,
            r.step.cpu_s,
            r.step.wall_s,
            corner_ratio(rows, r)?
        ));
    }
    Ok(s)
}

/// `irsmith bench --corners`: the text, also written to
/// <out>/reports/bench-corners.txt.
pub fn run_corners(paths: &Paths, kit_name: &str, cell_names: &[String], grid_names: &[String], jobs: usize) -> Result<String, String> {
    let cells = flow::select_cells(cell_names)?;
    let grids = parse_grids(grid_names)?;
    let command = format!("irsmith bench --corners --cells {} --grids {} -j {jobs}", cells.iter().map(|c| c.name).collect::<Vec<_>>().join(","), grids.iter().map(|g| grid_name(*g)).collect::<Vec<_>>().join(","));
    let mut info = run_info(paths, jobs, command)?;
    let kit = Kit::locate(kit_name)?;
    let (tt, header, lib) = Setup::from_kit(kit, &paths.root, cells.clone())?;
    // Every setup before any step: a corner that cannot be set up fails
    // before anything is measured.
    let mut setups = vec![(tt.clone(), lib.clone(), header.clone(), CornerRun { corner: "tt", grid: GridFrom::Tt, vdd: tt.cond.vdd, temp_c: tt.cond.temp_c, source: "the tt Liberty that every run reads".into() })];
    for c in &CORNERS[1..] {
        for g in &grids {
            let g = *g;
            setups.push(corner_setup(&tt, &lib, &header, c, g)?);
        }
    }
    let mut rows = Vec::new();
    for c in &cells {
        for (s, l, h, run) in &setups {
            let (steps, _) = nominal_steps(s, l, h, c, jobs).map_err(|e| format!("corner {} on the {} grid: {e}", run.corner, grid_name(run.grid)))?;
            for step in steps {
                rows.push(CornerRow { run: run.clone(), step });
            }
        }
    }
    info.load_after = load_average();
    let text = render_corners(&info, &rows)?;
    flow::write_atomic(&paths.report("bench-corners.txt")?, &text)?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn step(cell: &str, part: Part, set: &str, points: usize, cpu_s: f64, wall_s: f64) -> Step {
        Step { cell: cell.into(), part, set: set.into(), points, ran: points, cached: 0, cpu_s, wall_s }
    }

    fn info() -> RunInfo {
        RunInfo {
            date: "2026-12-19 10:00 UTC".into(),
            commit: "abc1234".into(),
            ngspice: "ngspice-45 : Circuit level simulation program".into(),
            jobs: 2,
            nproc: "8".into(),
            load_before: "1.00 1.00 1.00".into(),
            load_after: "2.00 2.00 2.00".into(),
            command: "irsmith bench".into(),
        }
    }

    /// A cell's four sets and a latch's both parts, with round figures.
    fn steps() -> Vec<Step> {
        vec![
            step("inv_4", Part::CellDecks, "nominal", 1, 4.0, 2.0),
            step("dlxtp_1", Part::CellDecks, "nominal", 1, 30.0, 16.0),
            step("dlxtp_1", Part::Constraints, "nominal", 1, 170.0, 90.0),
            step("inv_4", Part::CellDecks, "train", 145, 600.0, 300.0),
            step("inv_4", Part::CellDecks, "holdout", 20, 80.0, 40.0),
            step("inv_4", Part::CellDecks, "corners", 4, 20.0, 10.0),
            step("inv_4", Part::CellDecks, "vertices", 64, 300.0, 150.0),
            step("dlxtp_1", Part::CellDecks, "train", 145, 4350.0, 2200.0),
            step("dlxtp_1", Part::CellDecks, "holdout", 20, 600.0, 300.0),
            step("dlxtp_1", Part::CellDecks, "corners", 4, 120.0, 60.0),
            step("dlxtp_1", Part::CellDecks, "vertices", 64, 1900.0, 950.0),
            step("dlxtp_1", Part::Constraints, "train", 49, 7000.0, 3600.0),
            step("dlxtp_1", Part::Constraints, "holdout", 20, 2900.0, 1500.0),
            step("dlxtp_1", Part::Constraints, "corners", 4, 600.0, 300.0),
            step("dlxtp_1", Part::Constraints, "vertices", 64, 9500.0, 4800.0),
        ]
    }

    /// Units of full sweeps: (600 + 80 + 20 + 300) / 4 = 250 for inv_4; a
    /// latch per part and both together ((6970 + 20000) / 200 = 134.85).
    #[test]
    fn training_and_validation_in_full_sweeps() {
        let c = fit_costs(&steps()).unwrap();
        let names: Vec<(&str, &str)> = c.iter().map(|x| (x.cell.as_str(), x.part.as_str())).collect();
        assert_eq!(names, vec![("inv_4", "cell decks"), ("dlxtp_1", "cell decks"), ("dlxtp_1", "constraint search"), ("dlxtp_1", "cell decks and constraint search")]);
        assert_eq!((c[0].total_s, c[0].nominal_s, c[0].sweeps), (1000.0, 4.0, 250.0));
        assert_eq!(c[0].sets, vec![("train".to_string(), 600.0), ("holdout".to_string(), 80.0), ("corners".to_string(), 20.0), ("vertices".to_string(), 300.0)]);
        assert_eq!((c[1].total_s, c[1].sweeps), (6970.0, 6970.0 / 30.0));
        assert_eq!((c[2].total_s, c[2].sweeps), (20000.0, 20000.0 / 170.0));
        assert_eq!((c[3].nominal_s, c[3].total_s, c[3].sweeps), (200.0, 26970.0, 134.85));
        assert_eq!(c[3].sets[0], ("train".to_string(), 11350.0));
    }

    /// A set missing or measured twice is an error naming it, never a
    /// total over fewer sets; a full sweep of no CPU is no unit.
    #[test]
    fn a_missing_or_doubled_set_and_a_zero_sweep_are_errors() {
        let mut s = steps();
        s.retain(|x| !(x.cell == "inv_4" && x.set == "holdout"));
        assert!(fit_costs(&s).unwrap_err().contains("0 steps of cell inv_4 cell decks at set holdout"));
        let mut s = steps();
        s.push(step("inv_4", Part::CellDecks, "corners", 4, 20.0, 10.0));
        assert!(fit_costs(&s).unwrap_err().contains("2 steps of cell inv_4 cell decks at set corners"));
        let mut s = steps();
        s[0].cpu_s = 0.0;
        assert!(fit_costs(&s).unwrap_err().contains("cell inv_4 cell decks: cannot express 1000 CPU-s in full sweeps of 0 CPU-s"));
        assert!(full_sweeps(1.0, f64::NAN).is_err());
        assert!(full_sweeps(f64::NAN, 1.0).is_err());
        assert_eq!(full_sweeps(0.0, 2.0).unwrap(), 0.0);
    }

    /// The ratio of one full characterisation to predict: the sum over the
    /// modelled cells' nominal steps, every part, against predict's time.
    #[test]
    fn predict_ratio_against_the_modelled_cells_full_characterisation() {
        let cells = vec!["inv_4".to_string(), "dlxtp_1".to_string()];
        assert_eq!(full_characterisation(&steps(), &cells).unwrap(), (204.0, 108.0));
        assert_eq!(full_characterisation(&steps(), &cells[..1]).unwrap(), (4.0, 2.0));
        assert!(full_characterisation(&steps(), &["nand2_1".to_string()]).unwrap_err().contains("no full characterisation of cell nand2_1"));
        assert_eq!(speedup(204.0, 0.5).unwrap(), 408.0);
        assert!(speedup(204.0, 0.0).is_err());
        assert!(speedup(0.0, 0.5).is_err());
        let b = Bench {
            run: info(),
            sets: vec!["nominal".into(), "fit".into(), "predict".into()],
            steps: steps(),
            predict: Some(PredictTiming { point: "--dvth-p 50mV --l-n 1.05".into(), cells, files: 2, wall_s: 0.6, cpu_s: 0.5 }),
        };
        let t = render(&b).unwrap();
        assert!(t.contains("one full characterisation of those cells (the nominal steps above): 204.00 CPU-s, wall 108.0 s at 2 jobs"), "{t}");
        assert!(t.contains("ratio, one full characterisation / predict: 408 (CPU-s / CPU-s), 180 (wall / wall)"), "{t}");
        assert!(t.contains("inv_4     cell decks                               4.00     600.00      80.00      20.00     300.00    1000.00        250.0"), "{t}");
        assert!(t.contains("dlxtp_1   cell decks and constraint search       200.00   11350.00    3500.00     720.00   11400.00   26970.00        134.8"), "{t}");
        for l in ["date: 2026-12-19 10:00 UTC", "ngspice: ngspice-45 : Circuit level", "jobs: 2 ngspice workers; host nproc: 8", "commit: abc1234"] {
            assert!(t.contains(l), "{l} missing:\n{t}");
        }
        // A nominal-only run: no training table, no predict.
        let b = Bench { run: info(), sets: vec!["nominal".into()], steps: steps().into_iter().filter(|s| s.set == "nominal").collect(), predict: None };
        let t = render(&b).unwrap();
        assert!(t.contains("dlxtp_1   constraint search  nominal       1      1      0     170.00      90.0") && !t.contains("full sweeps") && !t.contains("== predict"), "{t}");
    }

    #[test]
    fn sets_are_known_and_nominal_always_runs() {
        let s = |v: &[&str]| parse_sets(&v.iter().map(|x| x.to_string()).collect::<Vec<_>>());
        assert_eq!(s(&["nominal"]).unwrap(), vec!["nominal"]);
        assert_eq!(s(&["predict", "fit"]).unwrap(), vec!["nominal", "fit", "predict"]);
        assert_eq!(s(&[]).unwrap(), vec!["nominal"]);
        assert!(s(&["train"]).unwrap_err().contains("unknown bench set 'train'"));
    }

    /// A cell name that is not known fails before anything runs (no kit,
    /// ngspice or model is asked).
    #[test]
    fn an_unknown_cell_fails_naming_it() {
        let d = std::env::temp_dir().join(format!("irsmith-bench-unknown-{}", std::process::id()));
        let paths = Paths::new(Path::new(env!("CARGO_MANIFEST_DIR")), &d.join("out"), &d.join("cache"));
        let e = run(&paths, "nokit", &["inv_4".into(), "nokit_cell".into()], &["nominal".into()], 1).unwrap_err();
        assert!(e.contains("unknown cell 'nokit_cell'"), "{e}");
        let e = run_corners(&paths, "nokit", &["nokit_cell".into()], &[], 1).unwrap_err();
        assert!(e.contains("unknown cell 'nokit_cell'"), "{e}");
        assert!(!d.exists(), "nothing was written");
    }

    #[test]
    fn utc_dates() {
        assert_eq!(utc_date(0), "1970-01-01 00:00 UTC");
        assert_eq!(utc_date(951_782_400), "2000-02-29 00:00 UTC");
        assert_eq!(utc_date(1_798_675_200 + 3_723), "2026-12-31 01:02 UTC");
    }

    #[test]
    fn grids_are_known_and_both_by_default() {
        let g = |v: &[&str]| parse_grids(&v.iter().map(|x| x.to_string()).collect::<Vec<_>>());
        assert_eq!(g(&[]).unwrap(), vec![GridFrom::Tt, GridFrom::Own]);
        assert_eq!(g(&["own", "tt", "own"]).unwrap(), vec![GridFrom::Tt, GridFrom::Own]);
        assert_eq!(g(&["tt"]).unwrap(), vec![GridFrom::Tt]);
        assert!(g(&["ss"]).unwrap_err().contains("unknown grid 'ss'"));
    }

    /// Each row against the tt row of its own cell and part, in either
    /// order of the rows.
    #[test]
    fn corner_ratios_are_to_the_same_cells_tt() {
        let run = |corner: &'static str| CornerRun { corner, grid: GridFrom::Tt, vdd: 1.8, temp_c: 25.0, source: "x".into() };
        let mut rows = vec![
            CornerRow { run: run("tt"), step: step("inv_4", Part::CellDecks, "nominal", 1, 2.0, 1.0) },
            CornerRow { run: run("tt"), step: step("nand2_1", Part::CellDecks, "nominal", 1, 4.0, 1.0) },
            CornerRow { run: run("ss"), step: step("inv_4", Part::CellDecks, "nominal", 1, 2.2, 1.0) },
            CornerRow { run: run("ss"), step: step("nand2_1", Part::CellDecks, "nominal", 1, 3.0, 1.0) },
        ];
        for _ in 0..2 {
            let r: Vec<f64> = rows.iter().map(|r| corner_ratio(&rows, r).unwrap()).collect();
            let want: Vec<f64> = rows.iter().map(|r| if r.step.cell == "inv_4" { r.step.cpu_s / 2.0 } else { r.step.cpu_s / 4.0 }).collect();
            assert_eq!(r, want);
            rows.reverse();
        }
        let t = render_corners(&info(), &rows).unwrap();
        assert!(t.contains("no Liberty is written at ss or ff"), "{t}");
        rows.retain(|r| !(r.run.corner == "tt" && r.step.cell == "nand2_1"));
        assert!(render_corners(&info(), &rows).unwrap_err().contains("no tt run of cell nand2_1"));
    }

    /// The ss and ff setups are built from the tt one without changing it:
    /// the tt deck is the same text before and after, and the corner's deck
    /// differs in the model section, the voltage and the temperature.
    #[test]
    fn corner_setups_leave_the_tt_decks_as_they_are() {
        let kit = Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
        let cell = crate::cells::find("inv_4").unwrap();
        let (tt, header, lib) = Setup::from_kit(kit, Path::new(env!("CARGO_MANIFEST_DIR")), vec![cell]).unwrap();
        let p = NamedPoint { name: "nominal".into(), point: crate::point::Coded::NOMINAL };
        let before = tt.deck(cell, &p);
        let (ss, _, _, run) = corner_setup(&tt, &lib, &header, &CORNERS[1], GridFrom::Tt).unwrap();
        let (ff, _, _, run_ff) = corner_setup(&tt, &lib, &header, &CORNERS[2], GridFrom::Own).unwrap();
        assert_eq!(tt.deck(cell, &p), before);
        assert_eq!((run.vdd, run.temp_c), (1.6, 100.0), "{}", run.source);
        assert_eq!((run_ff.vdd, run_ff.temp_c), (1.95, -40.0), "{}", run_ff.source);
        let d = ss.deck(cell, &p);
        assert!(d.contains("section ss") && d.contains(".option temp=100 tnom=100") && d.contains("vvpwr vdd 0 1.600000e0"), "{d}");
        assert!(before.contains("section tt") && before.contains(".option temp=25 tnom=25"));
        assert_eq!(ss.grids, tt.grids, "the tt grid");
        assert_ne!(ff.grids, tt.grids, "ff's own loads differ from tt's");
    }
}
