//! The committed samples (samples/): the merged Liberty of the nominal
//! point and of one variant point, as `make` writes them. The `samples`
//! gate compares the fresh files with them value by value, so a change of
//! any number shows in review (`make samples` copies the fresh ones in).
//!
//! Tolerance: a number agrees when |a - b| <= 1e-4 * max(|a|, |b|) + 1e-9
//! (in the file's own units: ns, pF, pJ, nW). Why: the same ngspice on the
//! same decks gives the same records on this machine (the clean-clone CI
//! runs of 2026-12-18, each with an empty cache, wrote results/train.json
//! and the merged nominal library byte for byte as the main run did), but
//! another host's libm may round a last bit
//! otherwise, and ngspice's time-step control (reltol 1e-4) can carry such
//! a bit into a delay at its own tolerance; 1e-4 is that tolerance, far
//! below any change of a deck, a model or the fit (the planted faults move
//! values by tens of percent). Every other item (names, strings, the
//! structure of groups) must be equal, except the comment block.
use super::gates::Outcome;
use crate::flow::Paths;
use crate::liberty::ast::{Group, Item, Value};
use std::fmt::Write;
use std::path::{Path, PathBuf};

pub const REL_TOL: f64 = 1e-4;
pub const ABS_TOL: f64 = 1e-9;

/// The variant of the committed variant sample, as `make` predicts it.
pub const SAMPLE_VARIANT: &str = "vtp50_vtn0_lp1_ln1p05_wp1_wn1";

/// The variant sample's file: the merged library named as the per-cell
/// files are, irsmith_<corner>_<point> (the Makefile's VARIANT_LIB).
pub fn sample_variant_lib() -> String {
    format!("irsmith_{}_{SAMPLE_VARIANT}.lib", crate::predict::liberty_out::CORNER)
}

/// (committed sample under the root, the fresh file under the output folder).
pub fn sample_pairs(paths: &Paths) -> Vec<(PathBuf, PathBuf)> {
    vec![
        (paths.root.join("samples").join(super::gates::MERGED_LIB), paths.lib_dir().join(super::gates::MERGED_LIB)),
        (paths.root.join("samples").join(sample_variant_lib()), paths.variant_lib_dir(SAMPLE_VARIANT).join(sample_variant_lib())),
    ]
}

fn numbers_of(v: &Value) -> Option<Vec<f64>> {
    match v {
        Value::Number(x) => Some(vec![*x]),
        Value::Str(s) => s.split(',').map(|p| p.trim().parse::<f64>().ok()).collect(),
        Value::Word(_) => None,
    }
}

/// Whether two numbers agree under the samples' tolerance.
pub fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= REL_TOL * a.abs().max(b.abs()) + ABS_TOL
}

fn value_diff(path: &str, a: &Value, b: &Value, out: &mut Vec<String>) {
    match (numbers_of(a), numbers_of(b)) {
        (Some(x), Some(y)) if x.len() == y.len() && matches!((a, b), (Value::Number(_), Value::Number(_)) | (Value::Str(_), Value::Str(_))) => {
            for (k, (p, q)) in x.iter().zip(&y).enumerate() {
                if !close(*p, *q) {
                    out.push(format!("{path}[{k}]: sample {p:e}, this run {q:e}"));
                }
            }
        }
        _ => {
            if a != b {
                out.push(format!("{path}: sample {a}, this run {b}"));
            }
        }
    }
}

/// Every difference between two Liberty trees, by path, item by item.
pub fn tree_diff(path: &str, a: &Group, b: &Group, out: &mut Vec<String>) {
    let here = format!("{path}/{}({})", a.name, a.args.join(","));
    if a.name != b.name || a.args != b.args {
        out.push(format!("{here}: this run has {}({}) here", b.name, b.args.join(",")));
        return;
    }
    if a.items.len() != b.items.len() {
        out.push(format!("{here}: {} items in the sample, {} in this run", a.items.len(), b.items.len()));
    }
    for (x, y) in a.items.iter().zip(&b.items) {
        match (x, y) {
            (Item::Attr(n, v), Item::Attr(m, w)) if n == m => value_diff(&format!("{here}/{n}"), v, w, out),
            (Item::Complex(n, v), Item::Complex(m, w)) if n == m => {
                if v.len() != w.len() {
                    out.push(format!("{here}/{n}: {} values in the sample, {} in this run", v.len(), w.len()));
                }
                for (k, (p, q)) in v.iter().zip(w).enumerate() {
                    value_diff(&format!("{here}/{n}#{k}"), p, q, out);
                }
            }
            (Item::Group(g), Item::Group(h)) => tree_diff(&here, g, h, out),
            _ => out.push(format!("{here}: items differ in kind or name ({} against {})", item_name(x), item_name(y))),
        }
    }
}

fn item_name(i: &Item) -> String {
    match i {
        Item::Attr(n, _) | Item::Complex(n, _) => n.clone(),
        Item::Group(g) => format!("{}({})", g.name, g.args.join(",")),
    }
}

fn read(p: &Path) -> Result<Group, String> {
    crate::liberty::read_liberty(p).map_err(|e| e.to_string())
}

/// A library tree without the cell groups of `cells`.
pub fn without_cells(g: &Group, cells: &[&str]) -> Group {
    let mut out = g.clone();
    out.items.retain(|it| !matches!(it, Item::Group(c) if c.name == "cell" && cells.contains(&c.arg())));
    out
}

/// Whether two library-level items are the same item (by kind, name and,
/// for a group, its arguments; a complex attribute such as `define` by its
/// values too, since a library holds several).
fn same_item(a: &Item, b: &Item) -> bool {
    match (a, b) {
        (Item::Attr(n, _), Item::Attr(m, _)) => n == m,
        (Item::Complex(n, v), Item::Complex(m, w)) => n == m && v == w,
        (Item::Group(g), Item::Group(h)) => g.name == h.name && g.args == h.args,
        _ => false,
    }
}

/// A library written for some of the sample's cells (a run that models
/// only some) against the sample: every item of the fresh library must be
/// in the sample (matched by same_item, in the same order) and agree with
/// it value by value; the sample's items the fresh library has not (the
/// cells not modelled, and the templates and defines only they use) are
/// returned by name as not compared.
pub fn subset_diff(sample: &Group, fresh: &Group, out: &mut Vec<String>) -> Vec<String> {
    let here = format!("/{}({})", sample.name, sample.args.join(","));
    if sample.name != fresh.name || sample.args != fresh.args {
        out.push(format!("{here}: this run has {}({}) here", fresh.name, fresh.args.join(",")));
        return Vec::new();
    }
    let mut next = 0;
    let mut matched = vec![false; sample.items.len()];
    for y in &fresh.items {
        match sample.items[next..].iter().position(|x| same_item(x, y)) {
            None => out.push(format!("{here}: this run has {} where the sample has none (or not in this order)", item_name(y))),
            Some(k) => {
                let i = next + k;
                matched[i] = true;
                next = i + 1;
                match (&sample.items[i], y) {
                    (Item::Attr(n, v), Item::Attr(_, w)) => value_diff(&format!("{here}/{n}"), v, w, out),
                    (Item::Group(g), Item::Group(h)) => tree_diff(&here, g, h, out),
                    _ => {}
                }
            }
        }
    }
    sample.items.iter().zip(&matched).filter(|(_, m)| !**m).map(|(x, _)| item_name(x)).collect()
}

/// The gate over both samples. The nominal sample is compared whole (every
/// run writes every cell at the nominal point). Of the variant sample,
/// which `make` writes for every cell, a run that models only some cells
/// (the CI sample: model.json's `sample`) compares the cells it wrote and
/// names the others as not compared.
pub fn samples_gate(paths: &Paths) -> Result<Outcome, String> {
    let mut report = format!("the committed samples against this run's merged libraries, value by value (|a - b| <= {REL_TOL:e} x the larger + {ABS_TOL:e} in the file's units; all else equal)\n");
    let (mf, _) = crate::flow::read_model_file(&paths.model())?;
    mf.header.sample.check_model_cells(&mf.header.cells)?;
    let not_modelled = mf.header.sample.nominal_only()?;
    let mut pass = true;
    for (k, (sample, fresh)) in sample_pairs(paths).into_iter().enumerate() {
        let (a, b) = (read(&sample)?, read(&fresh)?);
        let mut d = Vec::new();
        if k == 1 && !not_modelled.is_empty() {
            let skipped = subset_diff(&a, &b, &mut d);
            // Every cell the run models must be in the fresh library (a
            // cell left out whole by a missed pin capacitance is left out
            // of the sample too).
            for c in b.groups("cell") {
                if not_modelled.contains(&c.arg()) {
                    d.push(format!("this run wrote cell {}, which it does not model", c.arg()));
                }
            }
            for c in a.groups("cell") {
                if !not_modelled.contains(&c.arg()) && b.group("cell", c.arg()).is_none() {
                    d.push(format!("the sample's cell {} is missing from this run, which models it", c.arg()));
                }
            }
            let _ = writeln!(report, "not compared in {}: {} (of cells not modelled on this run: {}, sample '{}'; `make` writes and compares them)", sample.display(), skipped.join(", "), not_modelled.join(", "), mf.header.sample.name());
        } else {
            tree_diff("", &a, &b, &mut d);
        }
        let _ = writeln!(report, "{} {} against {}: {}", if d.is_empty() { "PASS" } else { "MISS" }, sample.display(), fresh.display(), if d.is_empty() { "every value agrees".to_string() } else { format!("{} differences", d.len()) });
        for x in d.iter().take(20) {
            let _ = writeln!(report, "  {x}");
        }
        pass &= d.is_empty();
    }
    if !pass {
        let _ = writeln!(report, "run `make samples` and commit samples/ when the change is meant");
    }
    Ok(Outcome { gate: "samples".into(), pass, report })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse::parse_liberty;

    const LIB: &str = r#"library (l) { time_unit : "1ns"; cell (c) { area : 5.0048; pin (Y) { function : "(!A)"; timing () { related_pin : "A"; when : "B"; cell_rise (del) { index_1 ("0.01, 0.02"); values ("0.100, 0.200", "0.300, 0.400"); } } } } }"#;

    fn diff(b: &str) -> Vec<String> {
        let mut d = Vec::new();
        tree_diff("", &parse_liberty(LIB, "a").unwrap(), &parse_liberty(b, "b").unwrap(), &mut d);
        d
    }

    #[test]
    fn equal_files_agree() {
        assert!(diff(LIB).is_empty());
    }

    /// One value just past the tolerance, each way, fails naming it; just
    /// inside passes.
    #[test]
    fn one_value_just_past_the_tolerance_fails_alone() {
        for (v, bad) in [("0.30004", true), ("0.29996", true), ("0.30002", false), ("0.29998", false)] {
            let d = diff(&LIB.replace("0.300,", &format!("{v},")));
            assert_eq!(!d.is_empty(), bad, "{v}: {d:?}");
            if bad {
                assert_eq!(d.len(), 1);
                assert!(d[0].contains("cell_rise(del)/values#1[0]"), "{}", d[0]);
            }
        }
        let d = diff(&LIB.replace("5.0048", "5.0058"));
        assert!(d.len() == 1 && d[0].contains("area"), "{d:?}");
    }

    #[test]
    fn other_strings_structure_or_a_non_number_fail() {
        assert!(!diff(&LIB.replace(r#"when : "B""#, r#"when : "!B""#)).is_empty());
        assert!(!diff(&LIB.replace(r#"related_pin : "A"; "#, "")).is_empty());
        assert!(!diff(&LIB.replace("0.400", "abc")).is_empty());
        assert!(!diff(&LIB.replace(r#"values ("0.100, 0.200", "0.300, 0.400")"#, r#"values ("0.100, 0.200")"#)).is_empty());
    }

    /// The Makefile writes the variant sample under the name the gate reads.
    #[test]
    fn the_makefile_writes_the_sample_the_gate_reads() {
        let mk = std::fs::read_to_string(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("Makefile")).unwrap();
        assert!(mk.contains(&format!("VARIANT      := {SAMPLE_VARIANT}\n")), "Makefile VARIANT");
        assert!(mk.contains("VARIANT_LIB  := $(VARIANT_DIR)/irsmith_tt_025C_1v80_$(VARIANT).lib"));
        assert_eq!(sample_variant_lib(), format!("irsmith_tt_025C_1v80_{SAMPLE_VARIANT}.lib"));
    }

    #[test]
    fn a_missing_sample_or_fresh_file_fails() {
        let d = std::env::temp_dir().join(format!("irsmith-samples-{}", std::process::id()));
        let paths = Paths::new(&d.join("root"), &d.join("out"), &d.join("cache"));
        assert!(samples_gate(&paths).is_err());
    }

    /// The absolute term rules near 0: a difference just inside 1e-9 agrees
    /// and just past it does not, above and below.
    #[test]
    fn close_near_zero_the_absolute_term_rules() {
        for b in [0.9e-9, -0.9e-9] {
            assert!(close(0.0, b) && close(b, 0.0), "{b}");
        }
        for b in [1.1e-9, -1.1e-9] {
            assert!(!close(0.0, b) && !close(b, 0.0), "{b}");
        }
    }

    /// A Number value (area : 5.0048) just inside and just past its
    /// tolerance (1e-4 x 5.0048 + 1e-9, about 5.0e-4), above and below.
    #[test]
    fn a_number_just_past_its_tolerance_fails_above_and_below() {
        for (v, bad) in [("5.0052", false), ("5.0044", false), ("5.0054", true), ("5.0042", true)] {
            let d = diff(&LIB.replace("5.0048", v));
            assert_eq!(!d.is_empty(), bad, "{v}: {d:?}");
            if bad {
                assert!(d.len() == 1 && d[0].contains("/area[0]"), "{d:?}");
            }
        }
    }

    /// Both samples and both fresh files written from LIB under a scratch
    /// root and output folder, the fresh ones edited by `nominal` and
    /// `variant`.
    fn gate_files(name: &str, nominal: &dyn Fn(&str) -> String, variant: &dyn Fn(&str) -> String) -> (PathBuf, Paths) {
        let d = std::env::temp_dir().join(format!("irsmith-samples-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        let paths = Paths::new(&d.join("root"), &d.join("out"), &d.join("cache"));
        write_model(&paths, crate::scope::Scope::All);
        for (k, (sample, fresh)) in sample_pairs(&paths).into_iter().enumerate() {
            for (p, text) in [(sample, LIB.to_string()), (fresh, if k == 0 { nominal(LIB) } else { variant(LIB) })] {
                std::fs::create_dir_all(p.parent().unwrap()).unwrap();
                std::fs::write(&p, text).unwrap();
            }
        }
        (d, paths)
    }

    /// A model file of the scope's cells (the fixtures' models), as `fit`
    /// would write it for that sample.
    fn write_model(paths: &Paths, scope: crate::scope::Scope) {
        let names: Vec<&str> = scope.cells().unwrap().iter().map(|c| c.name).collect();
        let models: Vec<_> = crate::validate::fixtures::models().into_iter().filter(|m| names.contains(&m.cell.as_str())).collect();
        let mut f = crate::predict::model_file::file_for_test(models);
        f.header.sample = scope;
        crate::flow::write_atomic(&paths.model(), &serde_json::to_string(&f).unwrap()).unwrap();
    }

    /// On a run of the CI sample the variant sample's cells that the run
    /// does not model are not compared and are named; a modelled cell
    /// that differs still fails, and one missing from the fresh file too.
    /// On a run of every cell the same fresh file fails (a cell missing).
    #[test]
    fn a_sample_run_compares_the_cells_it_models_and_names_the_rest() {
        let two = r#"library (l) { time_unit : "1ns"; lu_table_template (vio_3_3_1) { variable_1 : x; } cell (inv_4) { area : 5.0; pin (Y) { capacitance : 0.002; } } cell (dlxtp_1) { area : 15.0; pin (Q) { capacitance : 0.003; } } }"#;
        let one = r#"library (l) { time_unit : "1ns"; cell (inv_4) { area : 5.0; pin (Y) { capacitance : 0.002; } } }"#;
        let d = std::env::temp_dir().join(format!("irsmith-samples-ci-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        let paths = Paths::new(&d.join("root"), &d.join("out"), &d.join("cache"));
        let put = |sample: &str, fresh: &str| {
            for (k, (a, b)) in sample_pairs(&paths).into_iter().enumerate() {
                for (p, t) in [(a, if k == 0 { LIB } else { sample }), (b, if k == 0 { LIB } else { fresh })] {
                    std::fs::create_dir_all(p.parent().unwrap()).unwrap();
                    std::fs::write(&p, t).unwrap();
                }
            }
        };
        put(two, one);
        write_model(&paths, crate::scope::Scope::Ci);
        let o = samples_gate(&paths).unwrap();
        assert!(o.pass, "{}", o.report);
        assert!(o.report.contains("not compared in") && o.report.contains("cell(dlxtp_1)") && o.report.contains("lu_table_template(vio_3_3_1)") && o.report.contains("sample 'ci'"), "{}", o.report);
        // A modelled cell missing from this run's library fails; so does a
        // library-level item of this run the sample lacks.
        let empty = r#"library (l) { time_unit : "1ns"; }"#;
        put(two, empty);
        let o = samples_gate(&paths).unwrap();
        assert!(!o.pass && o.report.contains("cell inv_4 is missing from this run"), "{}", o.report);
        put(two, &one.replace("time_unit : \"1ns\";", "time_unit : \"1ns\"; voltage_unit : \"1V\";"));
        assert!(!samples_gate(&paths).unwrap().pass);
        put(two, &one.replace("0.002", "0.0021"));
        let o = samples_gate(&paths).unwrap();
        assert!(!o.pass && o.report.contains("cell(inv_4)"), "{}", o.report);
        // Just past the tolerance on each side fails, just inside passes.
        for (v, bad) in [("0.0020003", true), ("0.0019997", true), ("0.0020001", false), ("0.0019999", false)] {
            put(two, &one.replace("0.002", v));
            assert_eq!(!samples_gate(&paths).unwrap().pass, bad, "{v}");
        }
        // A garbled model file: the gate cannot run.
        let model = std::fs::read_to_string(paths.model()).unwrap();
        std::fs::write(paths.model(), &model[..model.len() / 2]).unwrap();
        put(two, one);
        assert!(samples_gate(&paths).is_err());
        std::fs::write(paths.model(), &model).unwrap();
        put(two, &one.replace("cell (inv_4)", "cell (nand2_1)"));
        assert!(!samples_gate(&paths).unwrap().pass);
        put(two, one);
        write_model(&paths, crate::scope::Scope::All);
        let o = samples_gate(&paths).unwrap();
        assert!(!o.pass && !o.report.contains("not compared"), "{}", o.report);
        // No model file: the gate cannot run.
        std::fs::remove_file(paths.model()).unwrap();
        assert!(samples_gate(&paths).is_err());
        let _ = std::fs::remove_dir_all(&d);
    }

    /// One sample agrees and the other differs by one value: the gate
    /// fails, and only the differing file's line says MISS, whichever of
    /// the two it is.
    #[test]
    fn one_sample_differing_fails_the_gate_alone() {
        let same = |t: &str| t.to_string();
        let off = |t: &str| t.replace("0.300,", "0.301,");
        let (d, paths) = gate_files("same", &same, &same);
        let o = samples_gate(&paths).unwrap();
        assert!(o.pass && o.report.matches("\nPASS ").count() == 2 && !o.report.contains("MISS"), "{}", o.report);
        let _ = std::fs::remove_dir_all(&d);
        for (k, (nominal, variant)) in [(&off as &dyn Fn(&str) -> String, &same as &dyn Fn(&str) -> String), (&same, &off)].into_iter().enumerate() {
            let (d, paths) = gate_files(&format!("one{k}"), nominal, variant);
            let o = samples_gate(&paths).unwrap();
            assert!(!o.pass, "{}", o.report);
            let files: Vec<&str> = o.report.lines().filter(|l| l.starts_with("PASS ") || l.starts_with("MISS ")).collect();
            assert_eq!(files.len(), 2, "{}", o.report);
            let bad = &sample_pairs(&paths)[k].0;
            for l in &files {
                let is_bad = l.contains(&format!(" {} against ", bad.display()));
                assert_eq!(l.starts_with("MISS "), is_bad, "{l}");
            }
            assert!(o.report.contains("cell_rise(del)/values#1[0]: sample 3e-1, this run 3.01e-1"), "{}", o.report);
            let _ = std::fs::remove_dir_all(&d);
        }
    }

    /// A garbled sample or fresh file (a parse error) fails the gate, and so
    /// does a sample whose fresh file is missing.
    #[test]
    fn a_garbled_or_missing_file_fails_the_gate() {
        let same = |t: &str| t.to_string();
        let garbled = |t: &str| t.replace("cell (c) {", "cell (c) {{");
        assert!(crate::liberty::parse::parse_liberty(&garbled(LIB), "g").is_err(), "the garbled text does not parse");
        let (d, paths) = gate_files("garbled-fresh", &same, &garbled);
        let e = samples_gate(&paths).err().expect("a garbled fresh file is an error");
        assert!(e.contains(&sample_pairs(&paths)[1].1.display().to_string()), "{e}");
        let _ = std::fs::remove_dir_all(&d);
        let (d, paths) = gate_files("garbled-sample", &same, &same);
        std::fs::write(&sample_pairs(&paths)[0].0, garbled(LIB)).unwrap();
        let e = samples_gate(&paths).err().expect("a garbled sample is an error");
        assert!(e.contains(&sample_pairs(&paths)[0].0.display().to_string()), "{e}");
        let _ = std::fs::remove_dir_all(&d);
        let (d, paths) = gate_files("no-fresh", &same, &same);
        std::fs::remove_file(&sample_pairs(&paths)[1].1).unwrap();
        let e = samples_gate(&paths).err().expect("a sample without its fresh file is an error");
        assert!(e.contains("cannot read") && e.contains(&sample_pairs(&paths)[1].1.display().to_string()), "{e}");
        let _ = std::fs::remove_dir_all(&d);
    }
}
