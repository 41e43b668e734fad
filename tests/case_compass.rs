//! The case c-compass (tests/fixtures/c-compass, copied unchanged from the
//! issue "The compass says whole classes are left out of the written
//! library, while the library still holds most of their entries"): every
//! class of a cell of which a variant library holds a group has its compass
//! row, its count and figure over the entries the library holds; every
//! entry left out is named on its own in the compass's list; a class with
//! nothing written has no row (irsmith::check::compass_written, whose unit
//! tests plant one wrong item of each kind).
//!
//! Two tests: the finished run's own compass (out/reports/coverage.md, what
//! `irsmith coverage` wrote) against every merged variant library under
//! out/lib-variants and the merged nominal library, over the cells its
//! model holds; and the committed compass (reports/coverage.md) against the
//! committed samples (samples/, both written by `make samples`, every
//! cell). IRSMITH_CASE_OUT names the run's output folder (`make cases`
//! sets it). Cargo.toml declares this file `test = false`, so a plain
//! `cargo test` does not run it; without its outputs it fails, it never
//! skips.
use irsmith::check::compass_written::{compare, library_entries, parse_compass, LibEntry};
use irsmith::check::written_libs::written_libraries;
use irsmith::flow::{read_model_file, Paths};
use std::path::{Path, PathBuf};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn entries(p: &Path) -> Vec<LibEntry> {
    let g = irsmith::liberty::read_liberty(p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    library_entries(&g).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

fn read(p: &Path) -> String {
    std::fs::read_to_string(p).unwrap_or_else(|e| panic!("cannot read {}: {e}: the case cannot run", p.display()))
}

#[test]
fn the_runs_compass_names_what_its_variant_libraries_write() {
    let v = std::env::var("IRSMITH_CASE_OUT").unwrap_or_else(|_| panic!("IRSMITH_CASE_OUT is not set: this case reads a finished run's outputs (make cases sets it); it cannot run"));
    let out = PathBuf::from(v);
    assert!(out.is_dir(), "IRSMITH_CASE_OUT={}: not a folder; the case cannot run", out.display());
    let paths = Paths::new(&root(), &out, &out.join("no-cache"));
    let (mf, _) = read_model_file(&paths.model()).unwrap_or_else(|e| panic!("{e}"));
    let modelled: Vec<&str> = mf.header.cells.iter().map(|c| c.as_str()).collect();
    assert!(!modelled.is_empty(), "model.json names no cell");
    let claims = parse_compass(&read(&out.join("reports").join("coverage.md"))).unwrap_or_else(|e| panic!("out/reports/coverage.md: {e}"));
    let written = written_libraries(&paths).unwrap_or_else(|e| panic!("{e}"));
    let merged = |k: usize| -> Vec<PathBuf> { written.folders[k].merged().map(|f| f.path.clone()).collect() };
    let nominal = merged(0);
    assert_eq!(nominal.len(), 1, "{}: one merged nominal library, found {nominal:?}", written.folders[0].what);
    let nominal = entries(&nominal[0]);
    let mut judged = 0;
    for k in 1..written.folders.len() {
        for lib in merged(k) {
            let (pass, report) = compare(&claims, &nominal, &entries(&lib), &modelled);
            println!("{}:\n{report}", lib.display());
            assert!(pass, "{}: the compass and this variant library disagree:\n{report}", lib.display());
            judged += 1;
        }
    }
    assert!(judged > 0, "no merged variant library under {}/lib-variants: the case cannot run", out.display());
}

#[test]
fn the_committed_compass_names_what_the_committed_sample_variant_writes() {
    let r = root();
    let claims = parse_compass(&read(&r.join("reports/coverage.md"))).unwrap_or_else(|e| panic!("reports/coverage.md: {e}"));
    let nominal = entries(&r.join("samples/irsmith_tt_025C_1v80.lib"));
    let variant = entries(&r.join("samples/irsmith_tt_025C_1v80_vtp50_vtn0_lp1_ln1p05_wp1_wn1.lib"));
    let modelled: Vec<&str> = irsmith::cells::all().iter().map(|d| d.name).collect();
    let (pass, report) = compare(&claims, &nominal, &variant, &modelled);
    println!("{report}");
    assert!(pass, "the committed compass and the committed sample variant disagree:\n{report}");
    // The case's expected rows on the committed sample (tests/fixtures/c-compass).
    for (cell, class, written) in [
        ("nand2_1", "leakage_power (per state)", 3),
        ("nand3_1", "leakage_power (per state)", 7),
        ("nand3_1", "internal_power (output, per arc)", 1),
        ("o21ai_1", "leakage_power (per state)", 5),
        ("xnor2_1", "leakage_power (per state)", 3),
        ("mux2i_1", "timing combinational negative_unate", 4),
        ("mux2i_1", "internal_power (output, per arc)", 1),
        ("mux2i_1", "leakage_power (per state)", 4),
    ] {
        assert!(claims.rows.iter().any(|x| x.0 == cell && x.1 == class && x.2 == written), "the committed compass has no row {cell} {class} with {written} written");
    }
}
