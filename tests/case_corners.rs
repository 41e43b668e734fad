//! The case c-corners (tests/fixtures/c-corners, copied unchanged from the
//! issue "Predicted Liberty past the held-out limits near the ends of the
//! variant range"): `irsmith predict` at four points near the ends of every
//! range (each coordinate at +-0.97 coded), and every entry it writes
//! against the project's own cell deck run at the same point. Each written
//! entry must be within the specification's held-out limit ("Proof") of the
//! direct run; an entry not written must be one whose verdict misses
//! (out/verdicts.json) and which UNMET.md lists. The direct runs must also
//! reproduce the case's own direct values (expected.csv, a deck that is not
//! the project's) within 0.5 ps and 0.05 fJ, as the issue states they did,
//! each widened by half a unit of the last digit the row prints.
//!
//! It reads a finished run's outputs (`make test` runs it after the gates):
//! IRSMITH_CASE_OUT names the output folder, IRSMITH_CASE_CACHE the cache.
//! Cargo.toml declares it `test = false`, so a plain `cargo test` does not
//! run it; without its outputs it fails, it never skips.
use irsmith::cells;
use irsmith::check::unmet::read_exclusions;
use irsmith::deck::Kit;
use irsmith::flow::Paths;
use irsmith::point::Coded;
use irsmith::sim::cache::Cache;
use irsmith::sim::characterise::{NamedPoint, Setup};
use irsmith::sim::pool::Pool;
use irsmith::validate::entry::{cell_left_out, left_out_why, model_entries, Exclusion};
use irsmith::validate::verdicts::read_model_and_verdicts;
use irsmith::validate::{entry_items, written::written_cell_file};
use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn env_dir(var: &str) -> PathBuf {
    let v = std::env::var(var).unwrap_or_else(|_| panic!("{var} is not set: this case reads a finished run's outputs (make test sets it); it cannot run"));
    let p = PathBuf::from(v);
    assert!(p.is_dir(), "{var}={} is not a folder: the case cannot run", p.display());
    p
}

struct CasePoint {
    name: String,
    coded: Coded,
    physical: Vec<String>,
}

/// The data lines of one of the case's CSV files, after its header line
/// (which must be `header`); comment lines start with #, blank lines are
/// skipped; a file with no data line fails.
fn data_lines<'a>(text: &'a str, header: &str, file: &str) -> Vec<&'a str> {
    let mut lines = text.lines().filter(|l| !l.starts_with('#') && !l.trim().is_empty());
    assert_eq!(lines.next(), Some(header), "{file}: its header");
    let v: Vec<&str> = lines.collect();
    assert!(!v.is_empty(), "{file} holds no data line");
    v
}

/// points.csv: name, x1..x6, physical options.
fn read_points(text: &str) -> Vec<CasePoint> {
    let mut out = Vec::new();
    for line in data_lines(text, "name,x1,x2,x3,x4,x5,x6,physical", "points.csv") {
        let f: Vec<&str> = line.split(',').collect();
        assert_eq!(f.len(), 8, "points.csv line {line:?}");
        let mut c = [0.0; 6];
        for (k, v) in c.iter_mut().enumerate() {
            *v = f[k + 1].parse().unwrap_or_else(|e| panic!("points.csv line {line:?}: x{} {e}", k + 1));
        }
        out.push(CasePoint { name: f[0].to_string(), coded: Coded(c), physical: f[7].split_whitespace().map(str::to_string).collect() });
    }
    out
}

/// One row of expected.csv: the case's direct value of an entry's table
/// point at a case point (SI units after the row's unit).
struct Expected {
    point: String,
    cell: String,
    entry: String,
    table: String,
    grid: (usize, usize),
    direct_si: f64,
    /// Half a unit of the last digit the row prints its direct value to,
    /// in SI units.
    half_step_si: f64,
    unit: String,
}

fn read_expected(text: &str) -> Vec<Expected> {
    let mut out = Vec::new();
    for line in data_lines(text, "point,cell,entry,table,i,j,slew_ns,load_pF,predicted,direct,unit,limit,ratio", "expected.csv") {
        let f: Vec<&str> = line.split(',').collect();
        assert_eq!(f.len(), 13, "expected.csv line {line:?}");
        let num = |s: &str| -> f64 { s.parse().unwrap_or_else(|e| panic!("expected.csv line {line:?}: {s:?} {e}")) };
        let scale = match f[10] {
            "ps" => 1e-12,
            "fJ" => 1e-15,
            u => panic!("expected.csv line {line:?}: unit {u:?} is neither ps nor fJ"),
        };
        out.push(Expected {
            point: f[0].into(),
            cell: f[1].into(),
            entry: f[2].into(),
            table: f[3].into(),
            grid: (num(f[4]) as usize, num(f[5]) as usize),
            direct_si: num(f[9]) * scale,
            half_step_si: 0.5 * 10f64.powi(-(f[9].split_once('.').map_or(0, |(_, d)| d.len()) as i32)) * scale,
            unit: f[10].into(),
        });
    }
    out
}

fn predict(paths: &Paths, args: &[String], dir: &Path) {
    let _ = std::fs::remove_dir_all(dir);
    let o = Command::new(env!("CARGO_BIN_EXE_irsmith"))
        .arg("--root")
        .arg(&paths.root)
        .arg("--out")
        .arg(&paths.out)
        .arg("--cache")
        .arg(&paths.cache)
        .arg("predict")
        .args(args)
        .arg("--lib-dir")
        .arg(dir)
        .output()
        .expect("run irsmith predict");
    assert!(o.status.success(), "irsmith predict {args:?} failed ({}): {}", o.status, String::from_utf8_lossy(&o.stderr));
}

/// The files `predict` wrote in `dir`, by name, with their text.
fn written_files(dir: &Path) -> Vec<(String, String)> {
    let mut v: Vec<(String, String)> = std::fs::read_dir(dir)
        .unwrap_or_else(|e| panic!("{}: {e}", dir.display()))
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|x| x == "lib"))
        .map(|p| (p.file_name().unwrap().to_string_lossy().into_owned(), std::fs::read_to_string(&p).unwrap()))
        .collect();
    v.sort();
    v
}

#[test]
fn c_corners() {
    let out = env_dir("IRSMITH_CASE_OUT");
    let cache = env_dir("IRSMITH_CASE_CACHE");
    let fixtures = root().join("tests/fixtures/c-corners");
    let points = read_points(&std::fs::read_to_string(fixtures.join("points.csv")).expect("points.csv"));
    let expected = read_expected(&std::fs::read_to_string(fixtures.join("expected.csv")).expect("expected.csv"));
    let paths = Paths::new(&root(), &out, &cache);
    let (models, verdicts) = read_model_and_verdicts(&paths).unwrap_or_else(|e| panic!("the case cannot run: {e}"));
    let missed = verdicts.exclusions().unwrap();
    let listed: Vec<Exclusion> = read_exclusions(&paths.root).unwrap_or_else(|e| panic!("UNMET.md: {e}"));
    let defs: Vec<&'static cells::CellDef> = models.iter().map(|m| cells::find(&m.cell).unwrap_or_else(|| panic!("model of unknown cell {}", m.cell))).collect();
    // A latch's constraints need their own search at each point, which this
    // case does not run: a model that holds one is refused, not half judged.
    if let Some(d) = defs.iter().find(|d| d.latch.is_some()) {
        panic!("the model holds latch {}, whose timing constraints this case does not run: run the case on the CI sample's model", d.name);
    }
    let work = out.join("cases/c-corners");
    // The direct runs: the project's own cell deck at every case point.
    let kit = Kit::locate("sky130A").unwrap();
    let (setup, _, _) = Setup::from_kit(kit, &paths.root, defs.clone()).unwrap();
    let cache = Cache::new(&paths.cache);
    cache.probe().unwrap();
    let pool = Pool { workers: std::env::var("JOBS").ok().and_then(|j| j.parse().ok()).unwrap_or(2), run_root: work.join("runs"), cache, progress: false };
    let named: Vec<NamedPoint> = points.iter().map(|p| NamedPoint { name: p.name.clone(), point: p.coded }).collect();
    let (direct, _) = setup.run(&pool, &named).unwrap_or_else(|e| panic!("direct runs: {}", e.join("\n")));
    let mut misses = Vec::new();
    let mut judged = 0usize;
    for p in &points {
        // The coded and the physical form name one point: both are taken,
        // and write the same files (the coded one is judged).
        let coded_arg = vec!["--point".to_string(), p.coded.0.iter().map(|x| x.to_string()).collect::<Vec<_>>().join(",")];
        let (dir, dir_phys) = (work.join(&p.name), work.join(format!("{}-physical", p.name)));
        predict(&paths, &coded_arg, &dir);
        predict(&paths, &p.physical, &dir_phys);
        let names = |d: &Path| written_files(d).into_iter().map(|(n, _)| n).collect::<Vec<_>>();
        assert_eq!(names(&dir), names(&dir_phys), "point {}: the physical options {:?} write other files than --point", p.name, p.physical);
        for (m, def) in models.iter().zip(&defs) {
            let r = direct.iter().find(|r| r.cell == m.cell && irsmith::doe::same_point(&r.point, &p.coded)).expect("a direct run of every cell at every point");
            let file = dir.join(format!("{}.lib", def.name));
            let cell = if file.exists() { Some(written_cell_file(&file, def.name).unwrap_or_else(|e| panic!("{}: {e}", file.display()))) } else { None };
            // A cell whose pin capacitance misses is not written at all.
            let cell_out = cell_left_out(&missed, def.name);
            assert_eq!(cell.is_none(), cell_out, "{}: written at {} {}", def.name, p.name, if cell_out { "although a pin capacitance of it misses" } else { "is missing, yet no pin capacitance of it misses" });
            for e in model_entries(def, m).unwrap() {
                let ex = Exclusion { cell: def.name.to_string(), entry: e.clone() };
                if missed.contains(&ex) {
                    // Not written: its verdict misses, and UNMET.md lists it.
                    assert!(listed.contains(&ex), "{} {e}: left out at {} (its verdict misses) but not listed on UNMET.md", def.name, p.name);
                    continue;
                }
                // Left out with an entry that misses (its cell, or a latch's
                // enable arc): that entry is the one listed.
                if left_out_why(&missed, def.name, &e).is_some() {
                    continue;
                }
                let Some(cell) = cell.as_ref() else { continue };
                for j in entry_items(def, cell, r, None, &e, &format!("c-corners {}", p.name)).unwrap_or_else(|err| panic!("{} {e} at {}: {err}", def.name, p.name)) {
                    judged += 1;
                    if j.misses() {
                        misses.push(format!(
                            "MISS {} {e}, table {}{}: written {:.4e}, direct {:.4e}, error {:.3e} (allowed {:.3e}, ratio {:.3}) at {}",
                            def.name,
                            j.table,
                            j.grid.map(|(a, b)| format!(" ({a},{b})")).unwrap_or_default(),
                            j.item.value,
                            j.item.reference,
                            j.item.error(),
                            j.allowed(),
                            j.ratio(),
                            p.name
                        ));
                    }
                }
            }
        }
    }
    // The case's own direct values, by the project's deck.
    let mut off = Vec::new();
    for x in &expected {
        let p = points.iter().find(|p| p.name == x.point).unwrap_or_else(|| panic!("expected.csv names point {}, not in points.csv", x.point));
        let r = direct.iter().find(|r| r.cell == x.cell && irsmith::doe::same_point(&r.point, &p.coded)).unwrap_or_else(|| panic!("expected.csv names cell {}, not modelled", x.cell));
        let label = x.entry.strip_prefix("arc ").and_then(|s| s.strip_suffix(" timing").or_else(|| s.strip_suffix(" internal_power"))).unwrap_or_else(|| panic!("expected.csv entry {:?} is not an arc's", x.entry));
        let t = irsmith::validate::written::result_table(r, &x.table, label).unwrap();
        let ours = t.values[x.grid.0][x.grid.1];
        // The agreement, plus the rounding of the printed value.
        let tol = if x.unit == "ps" { 0.5e-12 } else { 0.05e-15 } + x.half_step_si;
        if (ours - x.direct_si).abs() > tol {
            off.push(format!("{} {} {} ({},{}) at {}: the project's deck {:.4e}, the case's {:.4e} (tolerance {:e})", x.cell, x.entry, x.table, x.grid.0, x.grid.1, x.point, ours, x.direct_si, tol));
        }
    }
    println!("c-corners: {} points, {} cells, {judged} written items judged, {} past the limit; {} of {} expected direct values off", points.len(), models.len(), misses.len(), off.len(), expected.len());
    assert!(judged > 0, "nothing was judged");
    assert!(off.is_empty(), "the project's deck does not reproduce the case's direct values:\n{}", off.join("\n"));
    assert!(misses.is_empty(), "written entries past the specification's limit:\n{}", misses.join("\n"));
}
