//! Shared case c-pairs-rerun: the pair-fits report survives its own gate.
//!
//! On the outputs of a finished run (`make test`'s out-ci/, or `make`'s
//! out/), named by the environment variable IRSMITH_CASE_OUT, the pairs
//! gate (`irsmith --out $IRSMITH_CASE_OUT check pairs`) runs twice: both
//! runs pass, and reports/pairs.txt stays the report `irsmith pairs` wrote,
//! byte for byte, with a section of every cell of pairs.json and its
//! summary. The gate's own report is a file apart from it.
//!
//! Not run by a plain `cargo test` (Cargo.toml: `test = false`): it needs a
//! finished run's outputs. `make cases` runs it after the main job. Where
//! IRSMITH_CASE_OUT is not set, or its pair fits cannot be read, the test
//! fails saying so: a case that cannot run is not a pass.
use std::path::{Path, PathBuf};
use std::process::Command;

const ENV: &str = "IRSMITH_CASE_OUT";

/// The output folder of the finished run, from IRSMITH_CASE_OUT.
fn case_out() -> PathBuf {
    let v = std::env::var_os(ENV).unwrap_or_else(|| panic!("{ENV} is not set: it must name the output folder of a finished run (make cases sets it to $(OUT))"));
    let out = PathBuf::from(v);
    assert!(out.is_dir(), "{ENV}={}: not a readable folder (run `make test` or `make` first)", out.display());
    out
}

fn read(p: &Path) -> Vec<u8> {
    std::fs::read(p).unwrap_or_else(|e| panic!("cannot read {}: {e} (the case needs a finished run's pair fits: `irsmith pairs`)", p.display()))
}

/// The cells of pairs.json, each of which must have its section in
/// pairs.txt.
fn pair_cells(out: &Path) -> Vec<String> {
    let p = out.join("reports").join("pairs.json");
    let v: serde_json::Value = serde_json::from_slice(&read(&p)).unwrap_or_else(|e| panic!("{}: not JSON: {e}", p.display()));
    let cells: Vec<String> = v["cells"]
        .as_array()
        .unwrap_or_else(|| panic!("{}: no list of cells", p.display()))
        .iter()
        .map(|c| c["cell"].as_str().unwrap_or_else(|| panic!("{}: a cell without its name", p.display())).to_string())
        .collect();
    assert!(!cells.is_empty(), "{}: no cell", p.display());
    cells
}

/// The pair-fits report as `irsmith pairs` writes it: a section per cell
/// and the summary line.
fn assert_whole_report(text: &str, cells: &[String], when: &str) {
    for c in cells {
        assert!(text.contains(&format!("\ncell {c}: reference point")), "{when}: pairs.txt has no section of cell {c}");
    }
    assert!(text.lines().any(|l| l.starts_with("pair fits: ")), "{when}: pairs.txt has no summary line");
}

#[test]
fn the_pairs_gate_twice_leaves_the_pair_fits_report_as_written() {
    let out = case_out();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let txt = out.join("reports").join("pairs.txt");
    let before = read(&txt);
    let cells = pair_cells(&out);
    assert_whole_report(&String::from_utf8_lossy(&before), &cells, "before the gate");
    for run in 1..=2 {
        let o = Command::new(env!("CARGO_BIN_EXE_irsmith"))
            .args(["--root".as_ref(), root.as_os_str(), "--out".as_ref(), out.as_os_str(), "check".as_ref(), "pairs".as_ref()])
            .output()
            .expect("run irsmith");
        let (stdout, stderr) = (String::from_utf8_lossy(&o.stdout), String::from_utf8_lossy(&o.stderr));
        assert!(o.status.success(), "run {run}: `check pairs` failed ({})\n{stdout}\n{stderr}", o.status);
        assert!(stdout.contains("==== gate pairs: PASS") && stdout.contains("signoff: 1 passed, 0 failed"), "run {run}:\n{stdout}\n{stderr}");
        let after = read(&txt);
        assert!(after == before, "run {run}: reports/pairs.txt changed ({} bytes before, {} after)", before.len(), after.len());
        assert_whole_report(&String::from_utf8_lossy(&after), &cells, &format!("after run {run}"));
        // The gate's report is a file of its own.
        let gate = out.join("reports").join("check").join("pairs.txt");
        let g = read(&gate);
        assert!(g != before && String::from_utf8_lossy(&g).contains("fits judged"), "run {run}: the gate's report {}:\n{}", gate.display(), String::from_utf8_lossy(&g));
    }
}
