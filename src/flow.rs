//! The steps the CLI runs, with their files under the output folder:
//! results/<set>.json (CellResults), model.json (surrogates under a header
//! naming the run that made them), lib/*.lib (Liberty of the nominal point),
//! lib-variants/<name>/*.lib (Liberty of a variant), reports/* (the
//! products' reports) and reports/check/* (the gates' reports). Bulk
//! results stay out of the repository.
use crate::cells::{self, CellDef};
use crate::deck::Kit;
use crate::doe;
use crate::point::Coded;
use crate::predict::model::{fit_cell, CellModel};
use crate::predict::model_file::{ModelFile, ModelHeader, ResultsDigest};
use crate::sim::cache::Cache;
use crate::sim::characterise::{NamedPoint, Setup};
use crate::sim::pool::{Pool, PoolStats};
use crate::sim::result::CellResult;
use std::path::{Path, PathBuf};

/// The pair whose cross-term beta_ij is checked at the four corners of that
/// pair (others at 0): x1 (dVth P) and x2 (dVth N), the Vth pair of the
/// paper's Tables 4 and 5. Of the 15 pairs, its cross-term moves the delay
/// tables most at its corners (up to 6 times the delay limit in the
/// training fit of 2026-12-17), so a wrong beta_12 shows there.
pub const CORNER_PAIR: (usize, usize) = (0, 1);

#[derive(Clone, Debug)]
pub struct Paths {
    pub root: PathBuf,
    pub out: PathBuf,
    pub cache: PathBuf,
    pub runs: PathBuf,
}

impl Paths {
    /// Absolute paths (tools run in their own folders). Nothing is created
    /// here: each step creates the folders it writes (write_atomic), and the
    /// cache folder is made and probed by the pool before any job.
    pub fn new(root: &Path, out: &Path, cache: &Path) -> Paths {
        let abs = |p: &Path| -> PathBuf {
            if p.is_absolute() {
                p.to_path_buf()
            } else {
                std::env::current_dir().map(|c| c.join(p)).unwrap_or_else(|_| p.to_path_buf())
            }
        };
        let (root, out, cache) = (abs(root), abs(out), abs(cache));
        Paths { runs: out.join("runs"), root, out, cache }
    }
    pub fn results(&self, set: &str) -> PathBuf {
        self.out.join("results").join(format!("{set}.json"))
    }
    pub fn model(&self) -> PathBuf {
        self.out.join("model.json")
    }
    pub fn lib_dir(&self) -> PathBuf {
        self.out.join("lib")
    }
    /// The folder of a variant's Liberty, apart from the nominal lib/.
    pub fn variant_lib_dir(&self, name: &str) -> PathBuf {
        self.out.join("lib-variants").join(name)
    }
    /// The reports folder, <out>/reports/. Private: a product writes its
    /// report through `report` (a file directly in it) and a gate through
    /// `gate_report` (a file in its folder of gates' reports), so no caller
    /// can put a path of one where the other writes.
    fn reports(&self) -> PathBuf {
        self.out.join("reports")
    }
    /// A product's report (`irsmith pairs`' pairs.txt, `fit`'s fit.txt,
    /// the compass coverage.md, ...): <out>/reports/<name>, `name` one plain
    /// file name that is not the gates' folder, so that no product report
    /// lies where a gate writes.
    pub fn report(&self, name: &str) -> Result<PathBuf, String> {
        plain_file_name(name, "report")?;
        if name == GATE_REPORTS {
            return Err(format!("report name '{name}' is the folder of the gates' reports"));
        }
        Ok(self.reports().join(name))
    }
    /// The sign-off gates' folder, <out>/reports/check/: each gate's report
    /// (`irsmith check`) and any file a gate draws beside it. It is a
    /// folder no product writes into, so a gate named as a product report
    /// (the pairs gate and `irsmith pairs`' pairs.txt) never replaces it.
    pub fn gate_reports(&self) -> PathBuf {
        self.reports().join(GATE_REPORTS)
    }
    /// A file of a gate's in the gates' folder: its report `<gate>.txt`
    /// (`gate_report`) or what it draws beside it (the histograms).
    pub fn gate_file(&self, name: &str) -> Result<PathBuf, String> {
        plain_file_name(name, "gate file")?;
        Ok(self.gate_reports().join(name))
    }
    /// A gate's report: <out>/reports/check/<gate>.txt.
    pub fn gate_report(&self, gate: &str) -> Result<PathBuf, String> {
        self.gate_file(&format!("{gate}.txt")).map_err(|e| format!("gate '{gate}': {e}"))
    }
}

/// The folder under <out>/reports/ that holds the gates' reports and no
/// product's (Paths::gate_reports).
pub const GATE_REPORTS: &str = "check";

/// A report's name must be one plain file name: no folder in it, no `..`,
/// nothing hidden, so it lands in the folder its kind of report owns.
fn plain_file_name(name: &str, what: &str) -> Result<(), String> {
    if name.is_empty() || name.starts_with('.') || name.contains(['/', '\\']) {
        return Err(format!("{what} name '{name}' is not a plain file name"));
    }
    Ok(())
}

/// The named design points of a set that is the same for every cell. The
/// training set is a cell's own (cell_point_set).
pub fn point_set(set: &str) -> Result<Vec<NamedPoint>, String> {
    let named = |prefix: &str, pts: Vec<Coded>| pts.into_iter().enumerate().map(|(k, p)| NamedPoint { name: format!("{prefix}-{k:02}"), point: p }).collect::<Vec<_>>();
    Ok(match set {
        "nominal" => vec![NamedPoint { name: "nominal".into(), point: Coded::NOMINAL }],
        "train" => return Err("the training set is each cell's own design (flow::cell_point_set)".into()),
        "select" => named("sel", doe::selection_points()),
        "pool" => named("pool", doe::candidate_pool()),
        "edges" => named("edge", doe::edge_points(CORNER_PAIR)),
        "dvends" => named("dvend", doe::dvth_pair_ends(doe::DVTH_ENDS_TEST_SEED, doe::DVTH_ENDS_DRAWS)),
        "score" => named("score", doe::uniform_points(doe::SCORE_SEED, doe::SCORE_POINTS)),
        "holdout" => named("hold", doe::holdout_points()),
        "corners" => named("corner", doe::pair_corners(CORNER_PAIR.0, CORNER_PAIR.1)),
        "vertices" => named("vert", doe::box_vertices()),
        // The pair fits' 5 x 5 grids (73 distinct points) and their off-grid
        // check points (crate::pairs::design).
        "pairs" => crate::pairs::design::all_grid_points().into_iter().map(|(name, point)| NamedPoint { name, point }).collect(),
        "pairs-check" => crate::pairs::design::all_check_points().into_iter().map(|(name, point)| NamedPoint { name, point }).collect(),
        other => return Err(format!("unknown point set '{other}' (nominal, train, select, holdout, corners, vertices, pairs, pairs-check, pool, edges, dvends, score)")),
    })
}

/// The points of a named training design, each named by its group and
/// index ("L96-07").
pub fn design_point_set(design: &str) -> Result<Vec<NamedPoint>, String> {
    Ok(doe::design_points(design)?.into_iter().map(|(name, point)| NamedPoint { name, point }).collect())
}

/// The named points of a set for one cell: its own training design
/// (`training_design` of its description) for `train`, the set's points
/// otherwise.
pub fn cell_point_set(set: &str, def: &CellDef) -> Result<Vec<NamedPoint>, String> {
    match set {
        "train" => design_point_set(def.design),
        s => point_set(s),
    }
}

pub const SETS: [&str; 5] = ["nominal", "train", "holdout", "corners", "vertices"];

/// The cells named on the command line, each once, in the order first
/// named (`--cells inv_4,inv_4` runs inv_4 once); every cell when none is
/// named.
pub fn select_cells(names: &[String]) -> Result<Vec<&'static CellDef>, String> {
    if names.is_empty() {
        return Ok(cells::all().iter().collect());
    }
    let mut out: Vec<&'static CellDef> = Vec::new();
    for n in names {
        let c = cells::find(n).ok_or_else(|| format!("unknown cell '{n}' (known: {})", cells::names()))?;
        if !out.iter().any(|d| d.name == c.name) {
            out.push(c);
        }
    }
    Ok(out)
}

/// The results of a set after a run of `run` cells: their new results
/// replace every result of theirs in `old`, the other cells' results stay.
/// Cells come in name order, each cell's points in the order of its
/// source, as a run of every cell writes them. A new result of a cell that
/// was not run, or one cell with two results at one point (new, or kept
/// from a file an earlier `--cells inv_4,inv_4` wrote), is an error.
pub fn merge_results(old: Vec<CellResult>, new: Vec<CellResult>, run: &[&str]) -> Result<Vec<CellResult>, String> {
    if let Some(r) = new.iter().find(|r| !run.contains(&r.cell.as_str())) {
        return Err(format!("a result of cell {} among the results of a run of {}", r.cell, run.join(", ")));
    }
    let mut out: Vec<CellResult> = old.into_iter().filter(|r| !run.contains(&r.cell.as_str())).collect();
    out.extend(new);
    // Stable: each cell's points keep their order.
    out.sort_by(|a, b| a.cell.cmp(&b.cell));
    for (k, r) in out.iter().enumerate() {
        if out[..k].iter().any(|q| q.cell == r.cell && doe::same_point(&q.point, &r.point)) {
            return Err(format!("cell {} has two results at the point {:?}", r.cell, r.point.0));
        }
    }
    Ok(out)
}

/// The results kept from an earlier run of other cells must sit at the
/// set's points of today for their cell: results at other points (a design
/// that changed since) would be fitted or judged beside the new ones. A
/// kept result of a cell the set does not know is refused too.
fn check_kept_points<'a>(kept: &[CellResult], points: &dyn Fn(&str) -> Option<&'a [NamedPoint]>, file: &Path) -> Result<(), String> {
    for r in kept {
        let ok = points(&r.cell).is_some_and(|pts| pts.iter().any(|p| doe::same_point(&p.point, &r.point)));
        if !ok {
            return Err(format!("{}: cell {} has a result at {:?}, not a point of this set for it; run that cell again (--cells {}) or every cell", file.display(), r.cell, r.point.0, r.cell));
        }
    }
    Ok(())
}

pub fn write_atomic(path: &Path, text: &str) -> Result<(), String> {
    let dir = path.parent().ok_or_else(|| format!("{} has no folder", path.display()))?;
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    let tmp = dir.join(format!(".{}.tmp{}", path.file_name().unwrap().to_string_lossy(), std::process::id()));
    std::fs::write(&tmp, text).map_err(|e| format!("cannot write {}: {e}", tmp.display()))?;
    std::fs::rename(&tmp, path).map_err(|e| format!("cannot rename to {}: {e}", path.display()))
}

pub fn read_results(path: &Path) -> Result<Vec<CellResult>, String> {
    read_results_hashed(path).map(|(r, _)| r)
}

/// A results file and the SHA-256 of its bytes.
pub fn read_results_hashed(path: &Path) -> Result<(Vec<CellResult>, String), String> {
    let t = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e} (run `irsmith characterise` first)", path.display()))?;
    let r = serde_json::from_str(&t).map_err(|e| format!("{}: not a results file: {e} (a file written by an earlier irsmith is not read: run `irsmith characterise` for its set again)", path.display()))?;
    Ok((r, crate::predict::model_file::sha256_hex(t.as_bytes())))
}

/// The model file, checked (crate::predict::sanity::check_model_file), and
/// the SHA-256 of its bytes.
pub fn read_model_file(path: &Path) -> Result<(ModelFile, String), String> {
    let t = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e} (run `irsmith fit` first)", path.display()))?;
    let f = crate::predict::model_file::parse_model_file(&t, &path.display().to_string())?;
    Ok((f, crate::predict::model_file::sha256_hex(t.as_bytes())))
}

/// Every cell's model from the model file, checked before use.
pub fn read_models(path: &Path) -> Result<Vec<CellModel>, String> {
    read_model_file(path).map(|(f, _)| f.cells)
}

/// Run one point set for the cells; write results/<set>.json and return the
/// pool's counts. A run of some cells replaces those cells' results in the
/// file and keeps the others' (merge_results); a run of every cell writes
/// the file afresh.
pub fn characterise(paths: &Paths, kit: &str, cells: Vec<&'static CellDef>, set: &str, jobs: usize, progress: bool) -> Result<PoolStats, String> {
    let cache = Cache::new(&paths.cache);
    cache.probe()?;
    let kit = Kit::locate(kit)?;
    // Each cell's points: the training set is each cell's own design.
    let mut points: std::collections::BTreeMap<&'static str, Vec<NamedPoint>> = std::collections::BTreeMap::new();
    for c in cells::all() {
        points.insert(c.name, cell_point_set(set, c)?);
    }
    let run: Vec<&str> = cells.iter().map(|c| c.name).collect();
    let file = paths.results(set);
    let every_cell = cells::all().iter().all(|c| run.contains(&c.name));
    // Read before any job runs: a file that cannot be merged into fails first.
    let old = if every_cell || !file.exists() {
        Vec::new()
    } else {
        let old = read_results(&file).map_err(|e| format!("{e}; cannot keep the other cells' results (remove it, or run every cell)"))?;
        let kept: Vec<CellResult> = old.iter().filter(|r| !run.contains(&r.cell.as_str())).cloned().collect();
        let of = |cell: &str| points.get(cell).map(|v| v.as_slice());
        check_kept_points(&kept, &of, &file)?;
        old
    };
    let (setup, _, _) = Setup::from_kit(kit, &paths.root, cells)?;
    let pool = Pool { workers: jobs, run_root: paths.runs.clone(), cache, progress };
    let (results, stats) = setup.run_cells(&pool, &|c: &CellDef| points[c.name].clone()).map_err(|e| e.join("\n"))?;
    let results = merge_results(old, results, &run).map_err(|e| format!("{}: {e}; nothing written", file.display()))?;
    write_atomic(&file, &serde_json::to_string(&results).map_err(|e| e.to_string())?)?;
    Ok(stats)
}

/// The file of a set's latch timing constraints (sim::constraint), beside
/// its results: a type of its own, so results/<set>.json keeps its form.
pub fn constraints_path(paths: &Paths, set: &str) -> PathBuf {
    paths.out.join("results").join(format!("constraints_{set}.json"))
}

/// The point sets whose latch constraints `characterise` runs: the nominal
/// point, the constraints' training design (a subset of the training
/// design, doe::constraint_training_design), and the sets `validate`
/// judges them on; `select` and `train-study` (the points of the largest
/// design the constraint study compares) are run for that study only.
pub const CONSTRAINT_SETS: [&str; 7] = ["nominal", "train", "holdout", "corners", "vertices", "select", "train-study"];

/// The constraint sets that have no cell runs (`characterise` runs only
/// the latch constraints there).
pub const CONSTRAINT_ONLY_SETS: [&str; 1] = ["train-study"];

/// The named points of a constraint set: those of point_set, except that
/// `train` holds the constraints' training design (doe::CONSTRAINT_DESIGN)
/// and `train-study` every point of the designs `irsmith study
/// --constraints` compares (doe::CONSTRAINT_CANDIDATES), each named by its
/// group and index.
pub fn constraint_point_set(set: &str) -> Result<Vec<NamedPoint>, String> {
    match set {
        "train" => design_point_set(doe::CONSTRAINT_DESIGN),
        "train-study" => {
            let mut v: Vec<NamedPoint> = Vec::new();
            for d in doe::CONSTRAINT_CANDIDATES {
                for p in design_point_set(d)? {
                    if !v.iter().any(|q| q.name == p.name) {
                        v.push(p);
                    }
                }
            }
            Ok(v)
        }
        s => point_set(s),
    }
}

/// The latch timing constraints of the cells at the set's points (only for
/// a set of CONSTRAINT_SETS and cells that are latches; None otherwise),
/// written to results/constraints_<set>.json. A run of some cells replaces
/// their entries there and keeps the other cells'. Every set but the
/// nominal one seeds its brackets from results/constraints_nominal.json.
pub fn characterise_constraints(paths: &Paths, kit: &str, cells: Vec<&'static CellDef>, set: &str, jobs: usize, progress: bool) -> Result<Option<crate::sim::constraint::RunStats>, String> {
    if !CONSTRAINT_SETS.contains(&set) || !cells.iter().any(|c| c.latch.is_some()) {
        return Ok(None);
    }
    let latches: Vec<&'static CellDef> = cells.into_iter().filter(|c| c.latch.is_some()).collect();
    let run: Vec<&str> = latches.iter().map(|c| c.name).collect();
    let file = constraints_path(paths, set);
    let old: Vec<crate::sim::constraint::CellConstraints> = if file.exists() {
        let t = std::fs::read_to_string(&file).map_err(|e| format!("cannot read {}: {e}", file.display()))?;
        serde_json::from_str(&t).map_err(|e| format!("{}: not a constraints file: {e}; remove it or run every latch", file.display()))?
    } else {
        Vec::new()
    };
    let seeds = if set == "nominal" {
        None
    } else {
        let mut v = Vec::new();
        for c in &latches {
            v.push(nominal_constraints(paths, c)?.expect("a latch"));
        }
        Some(v)
    };
    let cache = Cache::new(&paths.cache);
    cache.probe()?;
    let kit = Kit::locate(kit)?;
    let points = constraint_point_set(set)?;
    let (setup, header, lib) = Setup::from_kit(kit, &paths.root, latches)?;
    let pool = Pool { workers: jobs, run_root: paths.runs.clone(), cache, progress };
    let (new, stats) = crate::sim::constraint::run(&setup, &pool, &lib, &header, &points, seeds.as_deref())?;
    let mut all: Vec<crate::sim::constraint::CellConstraints> = old.into_iter().filter(|c| !run.contains(&c.cell.as_str())).collect();
    all.extend(new);
    all.sort_by(|a, b| a.cell.cmp(&b.cell));
    write_atomic(&file, &serde_json::to_string(&all).map_err(|e| e.to_string())?)?;
    Ok(Some(stats))
}

/// The latch constraints of every latch of `cells` at the points of a
/// constraint set, from results/constraints_<set>.json: every latch at
/// every point once, or an error naming the command that writes them.
pub fn set_constraints(paths: &Paths, cells: &[&CellDef], set: &str) -> Result<Vec<crate::sim::constraint::CellConstraints>, String> {
    let latches: Vec<&&CellDef> = cells.iter().filter(|c| c.latch.is_some()).collect();
    if latches.is_empty() {
        return Ok(Vec::new());
    }
    let file = constraints_path(paths, set);
    let names: Vec<&str> = latches.iter().map(|c| c.name).collect();
    let again = format!("run `irsmith characterise --set {set} --cells {}`", names.join(","));
    let t = std::fs::read_to_string(&file).map_err(|e| format!("cannot read {}: {e} ({again})", file.display()))?;
    let all: Vec<crate::sim::constraint::CellConstraints> = serde_json::from_str(&t).map_err(|e| format!("{}: not a constraints file: {e} ({again})", file.display()))?;
    let points = constraint_point_set(set)?;
    let mut out = Vec::new();
    for c in &latches {
        for p in &points {
            let n = all.iter().filter(|k| k.cell == c.name && doe::same_point(&k.point, &p.point)).count();
            if n != 1 {
                return Err(format!("{}: {n} constraint runs of {} at point {} {:?}, one expected ({again})", file.display(), c.name, p.name, p.point.0));
            }
        }
        let mine: Vec<&crate::sim::constraint::CellConstraints> = all.iter().filter(|k| k.cell == c.name).collect();
        if mine.len() != points.len() {
            return Err(format!("{}: {} constraint runs of {}, the set declares {} points ({again})", file.display(), mine.len(), c.name, points.len()));
        }
        out.extend(mine.into_iter().cloned());
    }
    Ok(out)
}

/// The latch constraints of `cell` at the nominal point from
/// results/constraints_nominal.json: None for a cell that is not a latch;
/// for a latch, a missing or garbled file, or one without the cell, is an
/// error naming the command that writes it.
pub fn nominal_constraints(paths: &Paths, def: &CellDef) -> Result<Option<crate::sim::constraint::CellConstraints>, String> {
    if def.latch.is_none() {
        return Ok(None);
    }
    let file = constraints_path(paths, "nominal");
    let again = format!("run `irsmith characterise --set nominal --cells {}`", def.name);
    let t = std::fs::read_to_string(&file).map_err(|e| format!("cannot read {}: {e} ({again})", file.display()))?;
    let all: Vec<crate::sim::constraint::CellConstraints> = serde_json::from_str(&t).map_err(|e| format!("{}: not a constraints file: {e} ({again})", file.display()))?;
    let c = all.into_iter().find(|c| c.cell == def.name && c.point == Coded::NOMINAL).ok_or_else(|| format!("{}: no constraints of cell {} at the nominal point ({again})", file.display(), def.name))?;
    Ok(Some(c))
}

/// Fit every cell of the scope (every cell of cells/, or the CI sample)
/// from the nominal and training results and write model.json with its
/// header (the checks `predict` makes pass first). Each cell's training
/// results must be exactly its own design's points (cell_point_set).
pub fn fit(paths: &Paths, scope: crate::scope::Scope) -> Result<Vec<CellModel>, String> {
    let (nominal, nominal_sha) = read_results_hashed(&paths.results("nominal"))?;
    let (train, train_sha) = read_results_hashed(&paths.results("train"))?;
    let mut models = Vec::new();
    let mut digests = vec![ResultsDigest { file: "results/nominal.json".into(), sha256: nominal_sha }, ResultsDigest { file: "results/train.json".into(), sha256: train_sha }];
    let mut latch_files = false;
    for def in scope.cells()? {
        let n = nominal.iter().find(|r| r.cell == def.name).ok_or_else(|| format!("results/nominal.json has no run of cell {} (run `irsmith characterise --set nominal`)", def.name))?;
        let t: Vec<CellResult> = train.iter().filter(|r| r.cell == def.name).cloned().collect();
        check_design_runs(def, &t)?;
        let mut m = fit_cell(n, &t)?;
        m.design = def.design.to_string();
        if def.latch.is_some() {
            // A latch's constraints: the nominal run and the constraints'
            // training design (flow::constraint_point_set("train")).
            let c0 = nominal_constraints(paths, def)?.expect("a latch");
            let ct = set_constraints(paths, &[def], "train")?;
            m.constraints = Some(crate::predict::constraint_model::fit_constraints(&c0, &ct)?);
            latch_files = true;
        }
        models.push(m);
    }
    if latch_files {
        for set in ["nominal", "train"] {
            let f = constraints_path(paths, set);
            let t = std::fs::read(&f).map_err(|e| format!("cannot read {}: {e}", f.display()))?;
            digests.push(ResultsDigest { file: format!("results/constraints_{set}.json"), sha256: crate::predict::model_file::sha256_hex(&t) });
        }
    }
    let train_fitted: Vec<CellResult> = train.into_iter().filter(|r| models.iter().any(|m| m.cell == r.cell)).collect();
    let header = model_header(&models, &train_fitted, digests, scope)?;
    let file = ModelFile { header, cells: models };
    crate::predict::sanity::check_model_file(&file).map_err(|e| format!("the fitted model fails its own checks: {e}"))?;
    write_atomic(&paths.model(), &serde_json::to_string(&file).map_err(|e| e.to_string())?)?;
    Ok(file.cells)
}

/// A cell's training runs must be its design's points, each once: a run
/// missing (a set run before the design changed), one twice, or one at a
/// point of another design is an error naming the cell and the command.
pub fn check_design_runs(def: &CellDef, runs: &[CellResult]) -> Result<(), String> {
    let pts = cell_point_set("train", def)?;
    let again = format!("run `irsmith characterise --set train --cells {}`", def.name);
    for p in &pts {
        let n = runs.iter().filter(|r| doe::same_point(&r.point, &p.point)).count();
        if n != 1 {
            return Err(format!("cell {}: {n} training runs at {} {:?} of its design {}, one expected ({again})", def.name, p.name, p.point.0, def.design));
        }
    }
    if runs.len() != pts.len() {
        return Err(format!("cell {}: {} training runs, its design {} has {} points ({again})", def.name, runs.len(), def.design, pts.len()));
    }
    Ok(())
}

/// The provenance of a fit. Nothing in it depends on the time or the
/// folder, so model.json is byte-identical for the same inputs.
pub fn model_header(models: &[CellModel], train: &[CellResult], results: Vec<ResultsDigest>, scope: crate::scope::Scope) -> Result<ModelHeader, String> {
    let ngspice = crate::predict::model_file::ngspice_id_line(&crate::sim::ngspice::ngspice_version()?)?;
    let mut points: Vec<[u64; crate::point::NVAR]> = train.iter().map(|r| r.point.0.map(f64::to_bits)).collect();
    points.sort_unstable();
    points.dedup();
    Ok(ModelHeader {
        irsmith: env!("CARGO_PKG_VERSION").to_string(),
        ngspice,
        training_set: "train".into(),
        training_points: points.len(),
        train_seed: format!("{:#018x}", doe::TRAIN_SEED),
        lhs_seed: format!("{:#018x}", doe::LHS_SEED),
        dvth_ends_seed: format!("{:#018x}", doe::DVTH_ENDS_SEED),
        cells: models.iter().map(|m| m.cell.clone()).collect(),
        sample: scope,
        results,
    })
}

pub fn append_run_log(paths: &Paths, line: &str) -> Result<(), String> {
    use std::io::Write;
    let p = paths.report("runs.txt")?;
    std::fs::create_dir_all(paths.reports()).map_err(|e| e.to_string())?;
    let mut f = std::fs::OpenOptions::new().create(true).append(true).open(&p).map_err(|e| format!("{}: {e}", p.display()))?;
    writeln!(f, "{line}").map_err(|e| e.to_string())
}

/// Adjusted R^2 per response class (min and median over every response of
/// every cell), beside the paper's values, which are a comparison only.
pub fn fit_report(models: &[CellModel]) -> Result<String, String> {
    use crate::predict::model::{adj_r2_summary, CLASSES};
    let mut s = String::from("Adjusted R^2 of the Eq. (1) fits per response class (min / median over responses)\n");
    s.push_str(&format!("points per fit: {}\n", models.iter().map(|m| m.n_points.to_string()).collect::<Vec<_>>().join(", ")));
    for c in CLASSES {
        // Junction and GIDL parts are fitted only where a state has them;
        // a model without any has no such class (every other class must
        // have responses).
        let present = models.iter().any(|m| m.adj_r2.iter().any(|(k, v)| k == c && !v.is_empty()));
        if c == "leakage_other" && !present {
            s.push_str(&format!("{c:<16} no responses: no state has a junction or GIDL part\n"));
            continue;
        }
        // Input-pin power exists only where an input toggles with the
        // output held (not in an inverter or an XNOR).
        let holds = models.iter().any(|m| !m.input_power.is_empty());
        if c == "input_energy" && !present && !holds {
            s.push_str(&format!("{c:<16} no responses: no cell has a holding vector\n"));
            continue;
        }
        let sm = adj_r2_summary(models, c)?;
        let paper = crate::predict::fit_report::paper_note(c);
        s.push_str(&format!("{c:<16} min {:.5}  median {:.5}  ({} responses)   {paper}\n", sm.min, sm.median, sm.count));
    }
    // A latch's constraints are fitted on their own design: their figures
    // beside the cells' classes.
    s.push_str(&crate::predict::fit_report::constraint_section(models)?);
    s.push_str(&vpb_report(models));
    Ok(s)
}

/// The heading of the fit report's VPB section, which the pairs gate reads
/// back (crate::check::printed::read_vpb).
pub const VPB_HEADING: &str = "energy drawn through VPB per edge at the nominal run (the written energy counts VPWR and VPB together):";

/// The part of each edge's internal energy drawn through VPB at the nominal
/// run: rise_power and fall_power count VPWR and VPB together (the decks
/// hold them on two sources at one voltage), while the kit's related_pg_pin
/// names VPWR; VPWR alone would differ from what is written by this much.
pub fn vpb_report(models: &[CellModel]) -> String {
    // A report, not a check: a nominal run without the VPB tables (results
    // written before they were recorded) is said so.
    let mut s = format!("{VPB_HEADING}\n");
    for m in models {
        let mut worst: Option<(f64, String)> = None;
        let mut missing = false;
        for a in &m.nominal.arcs {
            for (edge, t) in [("rise", &a.rise_vpb_energy), ("fall", &a.fall_vpb_energy)] {
                let Some(t) = t.as_ref() else {
                    missing = true;
                    continue;
                };
                for (i, j, v) in t.iter_points() {
                    if worst.as_ref().is_none_or(|(w, _)| v.abs() > *w) {
                        worst = Some((v.abs(), format!("arc {} {edge}_power ({i},{j}): {v:.3e} J", a.pin)));
                    }
                }
            }
        }
        match worst {
            Some((w, at)) if !missing => s.push_str(&format!("  {:<8} greatest |E_VPB| {} at {at}\n", m.cell, crate::units::ENERGY.fixed(w, 2))),
            _ => s.push_str(&format!("  {:<8} not recorded in its nominal run\n", m.cell)),
        }
    }
    s
}

/// Where `predict` writes without --lib-dir: lib/ at the nominal point (the
/// Makefile merges it), lib-variants/<name>/ elsewhere, so a variant never
/// overwrites the nominal library.
pub fn default_lib_dir(paths: &Paths, x: &Coded) -> PathBuf {
    match crate::variant::variant_name(x) {
        None => paths.lib_dir(),
        Some(name) => paths.variant_lib_dir(&name),
    }
}

/// Predicted Liberty for point `x`, one file per cell; each file passes the
/// power-pin checks before it is kept. The model file is checked when read,
/// and what it predicts at `x` for every cell before any file is written.
pub fn predict(paths: &Paths, kit: &str, x: &Coded, dir: &Path) -> Result<Vec<PathBuf>, String> {
    if !x.in_range() {
        return Err(format!("point {:?} is outside the fitted range [-1, 1]", x.0));
    }
    let (file, model_sha) = read_model_file(&paths.model())?;
    for m in &file.cells {
        crate::predict::sanity::check_prediction(m, x).map_err(|e| format!("{}: {e}; nothing written", paths.model().display()))?;
    }
    // The variant's point and the run that made the model, for every file.
    let mut variant_notes = vec![format!("point (physical): {}", crate::variant::describe_physical(x)), format!("point (coded): {}", crate::variant::describe_coded(x))];
    variant_notes.extend(crate::predict::model_file::provenance_notes(&file.header, &model_sha));
    // A variant's library name carries its point; cell names stay.
    let variant = crate::variant::variant_name(x);
    let models = file.cells;
    let kit = Kit::locate(kit)?;
    let (_, header) = crate::liberty::read_library(&kit.liberty_tt).map_err(|e| e.to_string())?;
    let left_out = exclusions_at(paths, &models, &model_sha, x)?;
    let ex: Vec<crate::validate::entry::Exclusion> = left_out.iter().map(|v| v.exclusion()).collect::<Result<_, _>>()?;
    for v in &left_out {
        eprintln!("irsmith: left out of {}.lib (its verdict misses): {}", v.cell, v.describe());
    }
    let mut written = Vec::new();
    file.header.sample.check_model_cells(&file.header.cells)?;
    if *x == Coded::NOMINAL {
        // The nominal library holds every cell of cells/: a cell the model
        // does not hold (a CI run models its sample) is written from its
        // characterised nominal run, which is what the model gives there
        // for a modelled cell.
        written.extend(write_nominal_only(paths, &kit.name, &models, &model_sha, &file.header, dir)?);
    }
    for m in &models {
        let def = cells::find(&m.cell).ok_or_else(|| format!("model of unknown cell {}", m.cell))?;
        // A missed pin capacitance leaves the whole cell out: a cell without
        // its pin capacitance is not usable by a tool.
        if crate::validate::entry::cell_left_out(&ex, def.name) {
            eprintln!("irsmith: cell {} is not written: a pin capacitance of it misses", def.name);
            continue;
        }
        let r = m.predict(x);
        let name = crate::predict::liberty_out::library_name(def.name, &header, variant.as_deref())?;
        let area = def.area_um2(&kit)?;
        // A latch's timing constraints: their own Eq. (1) fits, anchored at
        // the characterised nominal run as every other entry (at the
        // nominal point, that run itself); a group whose verdict misses is
        // left out (add_constraints).
        let cons = m.constraints.as_ref().map(|c| c.predict(x)).transpose().map_err(|e| format!("cell {}: {e}", def.name))?;
        let lib = crate::predict::liberty_out::cell_library_with_constraints(&name, def, &r, &header, Some(area), &ex, cons.as_ref());
        let problems = crate::liberty::check_power_pins(&lib);
        if !problems.is_empty() {
            return Err(format!("cell {}: written Liberty fails the power-pin checks: {}", def.name, problems.join("; ")));
        }
        // Notes at the top of the file: what it is and how it was made.
        let mut notes = vec![format!("irsmith {}: predicted Liberty of cell {} at coded point {:?}", env!("CARGO_PKG_VERSION"), def.name, x.0)];
        notes.extend(variant_notes.iter().cloned());
        // The entries left out of this file, each with its verdict.
        for v in left_out.iter().filter(|v| v.cell == def.name) {
            notes.push(format!("left out (its verdict misses the specification's limit): {}", v.describe()));
        }
        notes.push(format!("training design of this cell: {} ({} runs with the nominal run)", m.design, m.n_points));
        let p = dir.join(format!("{}.lib", def.name));
        write_atomic(&p, &format!("{}{lib}", crate::liberty::comment_block(&notes)))?;
        written.push(p);
    }
    written.sort();
    Ok(written)
}

/// The nominal Liberty of every cell of cells/ that the model does not
/// hold, each from its characterised nominal run (predict::nominal), each
/// file's notes saying so.
fn write_nominal_only(paths: &Paths, kit: &str, models: &[CellModel], model_sha: &str, h: &ModelHeader, dir: &Path) -> Result<Vec<PathBuf>, String> {
    let others: Vec<&'static CellDef> = cells::all().iter().filter(|d| !models.iter().any(|m| m.cell == d.name)).collect();
    if others.is_empty() {
        return Ok(Vec::new());
    }
    crate::predict::nominal::write_nominal_cells(paths, kit, &others, dir, &|def, _| {
        vec![
            format!("irsmith {}: Liberty of cell {} at the nominal point, its characterised run (results/nominal.json)", env!("CARGO_PKG_VERSION"), def.name),
            format!("not modelled on this run: the model (model.json sha256 {model_sha}) holds the cells of sample '{}' ({}), so no variant of this cell is written", h.sample.name(), h.cells.join(" ")),
        ]
    })
}

/// is an error.
pub fn exclusions_at(paths: &Paths, models: &[CellModel], model_sha256: &str, x: &Coded) -> Result<Vec<crate::validate::verdicts::EntryVerdict>, String> {
    let v = crate::validate::verdicts::read_verdicts(paths, models, model_sha256)?;
    Ok(if *x == Coded::NOMINAL { Vec::new() } else { v.missed().into_iter().cloned().collect() })
}

pub fn merge(files: &[PathBuf], name: &str, output: &Path) -> Result<(), String> {
    if files.is_empty() {
        return Err("merge: no Liberty files given".into());
    }
    let lib = crate::liberty::merge_library_files(files, name).map_err(|e| e.to_string())?;
    let problems = crate::liberty::check_power_pins(&lib);
    if !problems.is_empty() {
        return Err(format!("merged library fails the power-pin checks: {}", problems.join("; ")));
    }
    // The notes of the inputs (what made each: point, model, seeds, left-out
    // entries), each line once, under a line naming the merge.
    let mut notes = vec![merge_note(files, name)];
    for f in files {
        let text = std::fs::read_to_string(f).map_err(|e| format!("cannot read {}: {e}", f.display()))?;
        for l in leading_comment(&text) {
            if !notes.contains(&l) {
                notes.push(l);
            }
        }
    }
    write_atomic(output, &format!("{}{lib}", crate::liberty::comment_block(&notes)))
}

/// The first line of what `merge` writes at the top of its output: the
/// files merged and the library's name. merged_library_name reads it back.
fn merge_note(files: &[PathBuf], name: &str) -> String {
    let names: Vec<String> = files.iter().map(|f| f.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default()).collect();
    format!("irsmith {} merge of {} per-cell files ({}) into library {name}{MERGE_NOTE_END}", env!("CARGO_PKG_VERSION"), files.len(), names.join(", "))
}
const MERGE_NOTE_END: &str = "; their notes follow";

/// The library name of a Liberty text that `merge` wrote, from the first
/// line of its leading note (merge_note); None for any other file (a
/// per-cell file of `predict`, or a file whose note is not merge's). The
/// gates that read every written library tell merged libraries from
/// per-cell files by this, not by a file name.
pub fn merged_library_name(text: &str) -> Option<String> {
    let first = leading_comment(text).into_iter().next()?;
    let rest = first.strip_prefix("irsmith ")?;
    if !rest.contains(" merge of ") || !rest.contains(" per-cell files (") {
        return None;
    }
    let name = rest.strip_suffix(MERGE_NOTE_END)?.rsplit_once(" into library ")?.1;
    (!name.is_empty() && !name.contains(char::is_whitespace)).then(|| name.to_string())
}

/// The lines of a file's leading `/* ... */` block, without their ` * `.
pub fn leading_comment(text: &str) -> Vec<String> {
    let t = text.trim_start();
    let Some(body) = t.strip_prefix("/*") else { return Vec::new() };
    let Some(end) = body.find("*/") else { return Vec::new() };
    body[..end].lines().map(|l| l.trim().trim_start_matches('*').trim().to_string()).filter(|l| !l.is_empty()).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    /// What `merge` writes is told from a per-cell file by its note, not by
    /// its name; a note garbled or cut is not merge's.
    #[test]
    fn a_merged_library_is_told_by_its_note() {
        let d = std::env::temp_dir().join(format!("irsmith-mergenote-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        let body = "library (x) {\n}\n";
        let a = d.join("a.lib");
        write_atomic(&a, &format!("{}{body}", crate::liberty::comment_block(&["irsmith 0.1: predicted Liberty of cell a".to_string()]))).unwrap();
        let text = std::fs::read_to_string(&a).unwrap();
        assert_eq!(merged_library_name(&text), None, "a per-cell file");
        let note = merge_note(&[a.clone(), d.join("b.lib")], "lib_v");
        assert!(note.contains("merge of 2 per-cell files (a.lib, b.lib) into library lib_v"), "{note}");
        let merged = format!("{}{body}", crate::liberty::comment_block(&[note.clone(), "irsmith 0.1: predicted Liberty of cell a".to_string()]));
        assert_eq!(merged_library_name(&merged).as_deref(), Some("lib_v"));
        for bad in [note.replace(" merge of ", " merged "), note.replace(MERGE_NOTE_END, ""), note.replace("lib_v", "")] {
            assert_eq!(merged_library_name(&format!("{}{body}", crate::liberty::comment_block(&[bad.clone()]))), None, "{bad}");
        }
        assert_eq!(merged_library_name(body), None, "no note");
        assert_eq!(merged_library_name(&format!("/* {note}\n{body}")), None, "a note never closed");
        let _ = std::fs::remove_dir_all(&d);
    }

    #[test]
    fn leading_comment_lines() {
        assert_eq!(leading_comment("/*\n * a b\n * c\n */\nlibrary (x) {}"), ["a b", "c"]);
        assert!(leading_comment("library (x) {}").is_empty());
        assert!(leading_comment("/* open").is_empty());
    }

    fn result(cell: &str, x1: f64, vdd: f64) -> CellResult {
        CellResult { cell: cell.into(), point: Coded([x1, 0.0, -1.0, -1.0, 0.0, 0.0]), vdd, arcs: vec![], input_power: vec![], pin_caps: vec![], leakage: vec![] }
    }

    /// A run of one cell replaces that cell's results and keeps the
    /// others' (a fit then sees every cell's training points, not one);
    /// the cells come in name order whatever the order of the file.
    #[test]
    fn a_run_of_some_cells_replaces_only_their_results() {
        let new = vec![result("inv_4", 0.0, 2.0), result("inv_4", 0.5, 2.0)];
        for old in [
            vec![result("inv_4", 0.0, 1.0), result("inv_4", 0.5, 1.0), result("nand2_1", 0.0, 1.0), result("nand2_1", 0.5, 1.0), result("nand3_1", 0.0, 1.0)],
            vec![result("nand3_1", 0.0, 1.0), result("nand2_1", 0.0, 1.0), result("nand2_1", 0.5, 1.0), result("inv_4", 0.0, 1.0), result("inv_4", 0.5, 1.0)],
        ] {
            let m = merge_results(old, new.clone(), &["inv_4"]).unwrap();
            let cells: Vec<(&str, f64, f64)> = m.iter().map(|r| (r.cell.as_str(), r.point.0[0], r.vdd)).collect();
            assert_eq!(cells, vec![("inv_4", 0.0, 2.0), ("inv_4", 0.5, 2.0), ("nand2_1", 0.0, 1.0), ("nand2_1", 0.5, 1.0), ("nand3_1", 0.0, 1.0)]);
        }
        // A cell run at fewer points than before keeps only the new ones.
        let m = merge_results(vec![result("inv_4", 0.0, 1.0), result("inv_4", 0.5, 1.0)], vec![result("inv_4", 0.0, 2.0)], &["inv_4"]).unwrap();
        assert_eq!(m.len(), 1);
        // Into an empty file, and a run of every cell: only the new results.
        let all = vec![result("inv_4", 0.0, 2.0), result("nand2_1", 0.0, 2.0)];
        assert_eq!(merge_results(vec![], all.clone(), &["inv_4", "nand2_1"]).unwrap(), all);
        assert_eq!(merge_results(vec![result("inv_4", 0.0, 1.0), result("nand2_1", 0.0, 1.0)], all.clone(), &["inv_4", "nand2_1"]).unwrap(), all);
    }

    /// One cell twice at a point, or a cell that was not run, is refused:
    /// results never pile up twice in the file.
    #[test]
    fn merged_results_hold_each_cell_and_point_once() {
        let e = merge_results(vec![], vec![result("inv_4", 0.0, 2.0), result("inv_4", 0.0, 2.0)], &["inv_4"]).unwrap_err();
        assert!(e.contains("inv_4 has two results"), "{e}");
        let e = merge_results(vec![], vec![result("nand2_1", 0.0, 2.0)], &["inv_4"]).unwrap_err();
        assert!(e.contains("nand2_1"), "{e}");
        // Twice in the file, kept for a cell not run this time.
        let e = merge_results(vec![result("nand2_1", 0.5, 1.0), result("nand2_1", 0.5, 1.0)], vec![result("inv_4", 0.0, 2.0)], &["inv_4"]).unwrap_err();
        assert!(e.contains("nand2_1 has two results"), "{e}");
        // A cell named twice on the command line runs once.
        let names = |v: &[&str]| select_cells(&v.iter().map(|s| s.to_string()).collect::<Vec<_>>()).unwrap().iter().map(|c| c.name).collect::<Vec<_>>();
        assert_eq!(names(&["inv_4", "inv_4"]), vec!["inv_4"]);
        assert_eq!(names(&["nand2_1", "inv_4", "nand2_1"]), vec!["nand2_1", "inv_4"]);
        assert_eq!(names(&[]).len(), cells::all().len());
        assert!(select_cells(&["inv_4".into(), "nokit_cell".into()]).is_err());
    }

    /// Kept results at points that are not the set's points (a design that
    /// changed since) are refused, naming the file and the cell.
    #[test]
    fn kept_results_must_sit_at_the_sets_points() {
        let points = vec![NamedPoint { name: "a".into(), point: result("x", 0.0, 1.0).point }, NamedPoint { name: "b".into(), point: result("x", 0.5, 1.0).point }];
        let only_a = vec![points[0].clone()];
        // nand3_1's design holds both points, nand2_1's only the first.
        let of = |cell: &str| match cell {
            "nand3_1" => Some(points.as_slice()),
            "nand2_1" => Some(only_a.as_slice()),
            _ => None,
        };
        let f = Path::new("out/results/train.json");
        assert!(check_kept_points(&[result("nand2_1", 0.0, 1.0), result("nand3_1", 0.5, 1.0)], &of, f).is_ok());
        let e = check_kept_points(&[result("nand2_1", 0.0, 1.0), result("nand3_1", 0.25, 1.0)], &of, f).unwrap_err();
        assert!(e.contains("train.json") && e.contains("cell nand3_1") && e.contains("--cells nand3_1"), "{e}");
        // A point of another cell's design is not this cell's.
        let e = check_kept_points(&[result("nand2_1", 0.5, 1.0), result("nand3_1", 0.5, 1.0)], &of, f).unwrap_err();
        assert!(e.contains("cell nand2_1"), "{e}");
        let e = check_kept_points(&[result("nokit_cell", 0.0, 1.0)], &of, f).unwrap_err();
        assert!(e.contains("cell nokit_cell"), "{e}");
    }

    /// The greatest |E_VPB| of a cell, with VPB tables whose values are
    /// unequal and of both signs, in both orders: the magnitude of the most
    /// negative value wins over a smaller positive one, and swapping the
    /// tables does not change it.
    #[test]
    fn vpb_report_names_the_greatest_magnitude_in_either_order() {
        use crate::table::Table;
        let mut m = crate::validate::fixtures::models().into_iter().find(|m| m.cell == "inv_4").unwrap();
        let t = |v: [f64; 2]| Table::new(vec![1e-11, 2e-11], vec![1e-15], vec![vec![v[0]], vec![v[1]]]);
        for (rise, fall) in [([0.2e-15, -0.9e-15], [0.5e-15, 0.1e-15]), ([0.5e-15, 0.1e-15], [0.2e-15, -0.9e-15])] {
            m.nominal.arcs[0].rise_vpb_energy = Some(t(rise));
            m.nominal.arcs[0].fall_vpb_energy = Some(t(fall));
            let r = vpb_report(std::slice::from_ref(&m));
            assert!(r.contains("greatest |E_VPB| 0.90 fJ"), "{r}");
            assert!(r.contains("(1,0): -9.000e-16 J"), "{r}");
        }
        m.nominal.arcs[0].fall_vpb_energy = None;
        assert!(vpb_report(std::slice::from_ref(&m)).contains("not recorded in its nominal run"));
    }
    /// A set's latch constraints must hold every latch at every declared
    /// point once: a missing or garbled file, a point missing, a point
    /// twice or a point of another set is an error naming the command that
    /// writes them; the exact set reads back; no latch among the cells
    /// needs no file.
    #[test]
    fn set_constraints_hold_every_point_once_or_fail_named() {
        let d = std::env::temp_dir().join(format!("irsmith-set-cons-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        let paths = Paths::new(Path::new(env!("CARGO_MANIFEST_DIR")), &d.join("out"), &d.join("cache"));
        let latch = cells::find("dlxtp_1").unwrap();
        let inv = cells::find("inv_4").unwrap();
        assert!(set_constraints(&paths, &[inv], "holdout").unwrap().is_empty());
        let e = set_constraints(&paths, &[inv, latch], "holdout").unwrap_err();
        assert!(e.contains("constraints_holdout.json") && e.contains("irsmith characterise --set holdout --cells dlxtp_1"), "{e}");
        let at = |p: &Coded| {
            let mut c = crate::predict::liberty_out::tests::synthetic_constraints(latch);
            c.point = *p;
            c
        };
        let pts = point_set("holdout").unwrap();
        let good: Vec<crate::sim::constraint::CellConstraints> = pts.iter().map(|p| at(&p.point)).collect();
        let write = |v: &[crate::sim::constraint::CellConstraints]| write_atomic(&constraints_path(&paths, "holdout"), &serde_json::to_string(v).unwrap()).unwrap();
        write(&good);
        assert_eq!(set_constraints(&paths, &[latch], "holdout").unwrap(), good);
        write(&good[1..]);
        assert!(set_constraints(&paths, &[latch], "holdout").unwrap_err().contains("0 constraint runs of dlxtp_1 at point hold-00"));
        let mut twice = good.clone();
        twice.push(good[5].clone());
        write(&twice);
        assert!(set_constraints(&paths, &[latch], "holdout").unwrap_err().contains("2 constraint runs of dlxtp_1 at point hold-05"));
        let mut other = good.clone();
        other.push(at(&Coded::NOMINAL));
        write(&other);
        assert!(set_constraints(&paths, &[latch], "holdout").unwrap_err().contains("21 constraint runs of dlxtp_1, the set declares 20 points"));
        write_atomic(&constraints_path(&paths, "holdout"), "[{\"cell\": ").unwrap();
        assert!(set_constraints(&paths, &[latch], "holdout").unwrap_err().contains("not a constraints file"));
        let _ = std::fs::remove_dir_all(&d);
    }

    /// A latch's nominal library needs its constraints: a missing file, a
    /// garbled one, one without the cell or with it at another point is an
    /// error naming the command that writes it; a cell that is not a latch
    /// needs none; the constraints of the set's other sets are not run.
    #[test]
    fn nominal_constraints_are_read_or_refused_named() {
        let d = std::env::temp_dir().join(format!("irsmith-cons-flow-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        let paths = Paths::new(&d, &d.join("out"), &d.join("cache"));
        let latch = cells::find("dlxtp_1").unwrap();
        let inv = cells::find("inv_4").unwrap();
        assert_eq!(nominal_constraints(&paths, inv).unwrap(), None);
        let e = nominal_constraints(&paths, latch).unwrap_err();
        assert!(e.contains("constraints_nominal.json") && e.contains("irsmith characterise --set nominal --cells dlxtp_1"), "{e}");
        write_atomic(&constraints_path(&paths, "nominal"), "[{\"cell\": 3}]").unwrap();
        let e = nominal_constraints(&paths, latch).unwrap_err();
        assert!(e.contains("not a constraints file") && e.contains("--cells dlxtp_1"), "{e}");
        let mut c = crate::predict::liberty_out::tests::synthetic_constraints(latch);
        c.cell = "other".into();
        write_atomic(&constraints_path(&paths, "nominal"), &serde_json::to_string(&vec![c.clone()]).unwrap()).unwrap();
        assert!(nominal_constraints(&paths, latch).unwrap_err().contains("no constraints of cell dlxtp_1 at the nominal point"));
        c.cell = "dlxtp_1".into();
        c.point = Coded([0.5, 0.0, -1.0, -1.0, 0.0, 0.0]);
        write_atomic(&constraints_path(&paths, "nominal"), &serde_json::to_string(&vec![c.clone()]).unwrap()).unwrap();
        assert!(nominal_constraints(&paths, latch).unwrap_err().contains("no constraints of cell dlxtp_1 at the nominal point"));
        c.point = Coded::NOMINAL;
        write_atomic(&constraints_path(&paths, "nominal"), &serde_json::to_string(&vec![c.clone()]).unwrap()).unwrap();
        assert_eq!(nominal_constraints(&paths, latch).unwrap(), Some(c));
        // Not a set of CONSTRAINT_SETS, or no latch among the cells: nothing
        // runs (no kit, cache or ngspice is asked).
        assert!(characterise_constraints(&paths, "nokit", vec![latch], "edges", 1, false).unwrap().is_none());
        assert!(characterise_constraints(&paths, "nokit", vec![inv], "train", 1, false).unwrap().is_none());
        // A set after the nominal one needs the nominal constraints to seed
        // its brackets: without them it is an error naming the command.
        let _ = std::fs::remove_file(constraints_path(&paths, "nominal"));
        let e = characterise_constraints(&paths, "nokit", vec![latch], "train", 1, false).unwrap_err();
        assert!(e.contains("irsmith characterise --set nominal --cells dlxtp_1"), "{e}");
        assert!(characterise_constraints(&paths, "nokit", vec![inv], "nominal", 1, false).unwrap().is_none());
        assert!(characterise_constraints(&paths, "nokit", vec![inv, latch], "nominal", 1, false).is_err());
        let _ = std::fs::remove_dir_all(&d);
    }

    use crate::validate::fixtures::{gate_case, models};
    use crate::validate::verdicts::verdicts_path;

    /// predict needs verdicts made for the model it reads, at the nominal
    /// point too; a missed pin capacitance leaves the cell's file out.
    #[test]
    fn predict_follows_the_verdicts_and_refuses_stale_or_missing_ones() {
        let plant = |s: &str, rs: &mut Vec<CellResult>| {
            if s == "corners" {
                let r = rs.iter_mut().find(|r| r.cell == "inv_4").unwrap();
                r.pin_caps[0].fall *= 1.1;
            }
        };
        let c = gate_case("predict", &[], &models(), &plant, true);
        // A latch's nominal library carries its constraints, from their file.
        let cons: Vec<crate::sim::constraint::CellConstraints> = cells::all().iter().filter(|d| d.latch.is_some()).map(crate::predict::liberty_out::tests::synthetic_constraints).collect();
        write_atomic(&constraints_path(&c.paths, "nominal"), &serde_json::to_string(&cons).unwrap()).unwrap();
        let x = doe::holdout_points()[3];
        let dir = c.dir.join("lib");
        let files = predict(&c.paths, "sky130A", &x, &dir).unwrap();
        let names: Vec<String> = files.iter().map(|f| f.file_name().unwrap().to_string_lossy().to_string()).collect();
        let all: Vec<String> = cells::all().iter().map(|d| format!("{}.lib", d.name)).collect();
        let want: Vec<String> = all.iter().filter(|n| *n != "inv_4.lib").cloned().collect();
        assert_eq!(names, want, "inv_4 is left out whole");
        let files = predict(&c.paths, "sky130A", &Coded::NOMINAL, &c.dir.join("nominal")).unwrap();
        assert_eq!(files.len(), all.len(), "nothing is left out at the nominal point");
        // Verdicts for another model.json, garbled, missing: an error at
        // every point.
        let model = std::fs::read_to_string(c.paths.model()).unwrap();
        std::fs::write(c.paths.model(), format!(" {model}")).unwrap();
        for p in [x, Coded::NOMINAL] {
            let e = predict(&c.paths, "sky130A", &p, &dir).unwrap_err();
            assert!(e.contains("made for another model.json") && e.contains("run irsmith validate"), "{e}");
        }
        std::fs::write(c.paths.model(), &model).unwrap();
        std::fs::write(verdicts_path(&c.paths), "{\"model_sha256\": 3}").unwrap();
        for p in [x, Coded::NOMINAL] {
            assert!(predict(&c.paths, "sky130A", &p, &dir).unwrap_err().contains("not a verdicts file"));
        }
        std::fs::remove_file(verdicts_path(&c.paths)).unwrap();
        for p in [x, Coded::NOMINAL] {
            assert!(predict(&c.paths, "sky130A", &p, &dir).unwrap_err().contains("run irsmith validate"));
        }
    }

    /// A model of the CI sample: at the nominal point every cell of cells/
    /// is written, the unmodelled ones from their nominal run (its notes
    /// say so), and each equals what a model would give there; at a
    /// variant point only the modelled cells; an unmodelled cell without a
    /// nominal run is an error naming the command.
    #[test]
    fn a_sample_model_writes_every_cell_at_the_nominal_point_only() {
        use crate::scope::{Scope, CI_SAMPLE};
        let sample: Vec<CellModel> = models().into_iter().filter(|m| CI_SAMPLE.contains(&m.cell.as_str())).collect();
        let none = |_: &str, _: &mut Vec<crate::sim::constraint::CellConstraints>| {};
        let c = crate::validate::fixtures::gate_case_scoped("predict-ci", &[], &sample, &|_, _| {}, &none, false, Scope::Ci);
        let nominal: Vec<CellResult> = cells::all().iter().map(crate::validate::fixtures::synthetic_cell).collect();
        write_atomic(&c.paths.results("nominal"), &serde_json::to_string(&nominal).unwrap()).unwrap();
        let cons: Vec<crate::sim::constraint::CellConstraints> = cells::all().iter().filter(|d| d.latch.is_some()).map(crate::predict::liberty_out::tests::synthetic_constraints).collect();
        write_atomic(&constraints_path(&c.paths, "nominal"), &serde_json::to_string(&cons).unwrap()).unwrap();
        let files = predict(&c.paths, "sky130A", &Coded::NOMINAL, &c.dir.join("nominal")).unwrap();
        let names: Vec<String> = files.iter().map(|f| f.file_name().unwrap().to_string_lossy().to_string()).collect();
        let all: Vec<String> = cells::all().iter().map(|d| format!("{}.lib", d.name)).collect();
        assert_eq!(names, all);
        let latch = std::fs::read_to_string(c.dir.join("nominal/dlxtp_1.lib")).unwrap();
        assert!(latch.contains("not modelled on this run") && latch.contains("sample 'ci'") && latch.contains("setup_falling"), "{}", &latch[..600.min(latch.len())]);
        let inv = std::fs::read_to_string(c.dir.join("nominal/inv_4.lib")).unwrap();
        assert!(!inv.contains("not modelled on this run") && inv.contains("training design of this cell"));
        // The unmodelled cell's file is its nominal run, value for value,
        // as a model of it would write it there.
        let def = cells::find("nand3_1").unwrap();
        let from_model = crate::validate::written::written_cell(&models().into_iter().find(|m| m.cell == "nand3_1").unwrap(), &Coded::NOMINAL, &crate::validate::fixtures::header(), &c.dir.join("m"), &[]).unwrap();
        let (g, h) = crate::liberty::read_library(&c.dir.join("nominal/nand3_1.lib")).unwrap();
        let written = crate::liberty::read_cell(&g, &h, def.name).unwrap();
        assert_eq!(format!("{:?}", written.pins), format!("{:?}", from_model.pins));
        let x = doe::holdout_points()[3];
        let files = predict(&c.paths, "sky130A", &x, &c.dir.join("variant")).unwrap();
        let names: Vec<String> = files.iter().map(|f| f.file_name().unwrap().to_string_lossy().to_string()).collect();
        assert_eq!(names, CI_SAMPLE.iter().map(|c| format!("{c}.lib")).collect::<Vec<_>>());
        let short: Vec<CellResult> = nominal.iter().filter(|r| r.cell != "mux2i_1").cloned().collect();
        write_atomic(&c.paths.results("nominal"), &serde_json::to_string(&short).unwrap()).unwrap();
        let e = predict(&c.paths, "sky130A", &Coded::NOMINAL, &c.dir.join("nominal2")).unwrap_err();
        assert!(e.contains("no nominal result of cell mux2i_1") && e.contains("characterise --set nominal"), "{e}");
    }

    /// A cell's training runs must be its design's points, each once.
    #[test]
    fn a_cells_training_runs_are_its_designs_points() {
        let def = cells::find("inv_4").unwrap();
        let pts = cell_point_set("train", def).unwrap();
        let at = |p: &Coded| CellResult { point: *p, ..result("inv_4", 0.0, 1.8) };
        let good: Vec<CellResult> = pts.iter().map(|p| at(&p.point)).collect();
        check_design_runs(def, &good).unwrap();
        let e = check_design_runs(def, &good[1..]).unwrap_err();
        assert!(e.contains("0 training runs at") && e.contains("--cells inv_4"), "{e}");
        let mut twice = good.clone();
        twice[5] = twice[4].clone();
        assert!(check_design_runs(def, &twice).unwrap_err().contains("2 training runs at"));
        let mut extra = good.clone();
        extra.push(at(&doe::selection_points()[0]));
        assert!(check_design_runs(def, &extra).unwrap_err().contains("training runs, its design"));
    }
}
