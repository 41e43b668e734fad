//! The sign-off gates run by `irsmith check`. Each gate writes its report to
//! <out>/reports/check/<gate>.txt (Paths::gate_report), a folder no product
//! writes into: a gate's report never replaces a product's report of the
//! same name (the pairs gate reads `irsmith pairs`' reports/pairs.txt), so
//! a gate passes as often as it is run on the same outputs. Each gives a
//! verdict; a gate that cannot run (a missing tool, file or result) fails,
//! it is never a pass or a skip.
use super::accuracy::{accuracy_gate, accuracy_title};
use crate::validate::verdicts::VERDICT_SETS;
use super::kit_gate::kit_gate;
use super::sim_gates::{cache_gate, entries_gate, netlists_gate};
use super::tool_gates::{liberty_gate, path_gate, synth_gate};
use crate::deck::Kit;
use crate::flow::{self, Paths};

pub const GATES: [&str; 14] = ["netlists", "cache", "verdicts", "liberty", "synth", "holdout", "corners", "vertices", "kit", "entries", "path", "pairs", "coverage", "samples"];

#[derive(Debug)]
pub struct Outcome {
    pub gate: String,
    pub pass: bool,
    pub report: String,
}

/// Every table value of a Liberty cell, by (class, pin, i, j), in SI units.

pub const MERGED_LIB: &str = crate::predict::liberty_out::MERGED_LIB_FILE;


pub fn run_one(paths: &Paths, kit: &Kit, gate: &str, jobs: usize) -> Outcome {
    let r = match gate {
        "netlists" => netlists_gate(paths, kit),
        "cache" => cache_gate(paths, kit, jobs),
        "verdicts" => super::verdicts_gate::verdicts_gate(paths),
        "liberty" => liberty_gate(paths, kit),
        "synth" => synth_gate(paths, kit),
        // The accuracy gates: one per verdict set, named like it.
        set if VERDICT_SETS.contains(&set) => match accuracy_title(set) {
            Some(title) => accuracy_gate(paths, kit, set, title),
            None => Err(format!("verdict set '{set}' has no accuracy gate title")),
        },
        "kit" => kit_gate(paths, kit, jobs),
        "path" => path_gate(paths, kit),
        "entries" => entries_gate(paths, kit, jobs),
        "coverage" => super::coverage::coverage_gate(paths, kit, jobs),
        "samples" => super::samples::samples_gate(paths),
        "pairs" => super::pairs::pairs_gate(paths),
        other => Err(format!("unknown gate '{other}' (known: {})", GATES.join(", "))),
    };
    match r {
        Ok(o) => o,
        Err(e) => Outcome { gate: gate.to_string(), pass: false, report: format!("gate {gate} could not run: {e}\n") },
    }
}

pub fn run_gates(paths: &Paths, kit: &str, gate: &str, jobs: usize) -> Result<(), String> {
    // An unknown name fails before anything runs or is written: no report
    // file is made for a gate that does not exist.
    if gate != "all" && !GATES.contains(&gate) {
        return Err(format!("unknown gate '{gate}' (known: all, {})", GATES.join(", ")));
    }
    let kit = Kit::locate(kit)?;
    let list: Vec<&str> = if gate == "all" { GATES.to_vec() } else { vec![gate] };
    let mut failed = Vec::new();
    for g in &list {
        let (t0, c0) = (std::time::Instant::now(), process_cpu_s());
        let o = run_one(paths, &kit, g, jobs);
        let cpu = match (c0, process_cpu_s()) {
            (Some(a), Some(b)) => format!("{:.0} CPU-s", b - a),
            _ => "CPU-s not read".to_string(),
        };
        println!("==== gate {}: {} ({:.0} s wall, {cpu}, this process and its children)", o.gate, if o.pass { "PASS" } else { "FAIL" }, t0.elapsed().as_secs_f64());
        print!("{}", o.report);
        flow::write_atomic(&paths.gate_report(&o.gate)?, &o.report)?;
        if !o.pass {
            failed.push(o.gate.clone());
        }
    }
    println!("signoff: {} passed, {} failed", list.len() - failed.len(), failed.len());
    if failed.is_empty() {
        Ok(())
    } else {
        Err(format!("gates failed: {}", failed.join(", ")))
    }
}

/// The CPU seconds of this process and of its children that have been
/// waited for (user and system; /proc/self/stat fields utime, stime,
/// cutime, cstime in clock ticks of 1/100 s, Linux's USER_HZ), for the
/// budget lines of the gates; None where the file cannot be read.
pub fn process_cpu_s() -> Option<f64> {
    let t = std::fs::read_to_string("/proc/self/stat").ok()?;
    // The command name may hold spaces: the fields start after its ')'.
    let rest = &t[t.rfind(')')? + 2..];
    let f: Vec<&str> = rest.split_whitespace().collect();
    // After the name: state is field 3, utime field 14 (index 11 here).
    let ticks: f64 = f.get(11..15)?.iter().map(|x| x.parse::<f64>().ok()).sum::<Option<f64>>()?;
    Some(ticks / 100.0)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    /// No gate's report can be a product's report: every gate's report and
    /// drawn file lies in the gates' folder, every product report directly
    /// in reports/, and a product cannot take the gates' folder's name or a
    /// path into it. Checked over every gate against the products' reports
    /// (`pairs`' pairs.txt, the same name as the pairs gate's report file
    /// had, among them) and against a product named like each gate's
    /// report.
    #[test]
    fn no_gate_report_path_is_a_product_report_path() {
        let paths = Paths::new(Path::new("/irsmith-root"), Path::new("/irsmith-out"), Path::new("/irsmith-cache"));
        let mut products: Vec<String> = ["pairs.txt", "pairs.json", "pairs.md", "pairs-nand2_1-Vth.svg", "fit.txt", "coverage.md", "runs.txt", "bench.txt", "bench-corners.txt", "study.txt", "study-designs.txt", "study-constraints.txt", "study-leakage.txt"].iter().map(|s| s.to_string()).collect();
        products.extend(GATES.iter().map(|g| format!("{g}.txt")));
        products.extend(["holdout-histograms.svg".to_string(), "corners-histograms.svg".to_string()]);
        let product_paths: Vec<std::path::PathBuf> = products.iter().map(|n| paths.report(n).unwrap()).collect();
        for p in &product_paths {
            assert_eq!(p.parent(), Some(paths.gate_reports().parent().unwrap()), "{}: a product report directly in reports/", p.display());
        }
        for g in GATES {
            let gp = paths.gate_report(g).unwrap();
            assert_eq!(gp.parent(), Some(paths.gate_reports().as_path()), "{g}: {}", gp.display());
            assert!(!product_paths.contains(&gp), "gate {g}'s report {} is a product's", gp.display());
        }
        for drawn in ["holdout-histograms.svg", "corners-histograms.svg", "coverage.md"] {
            let gp = paths.gate_file(drawn).unwrap();
            assert!(!product_paths.contains(&gp), "{}", gp.display());
        }
        // A product cannot be the gates' folder nor reach into it.
        for bad in [crate::flow::GATE_REPORTS.to_string(), format!("{}/pairs.txt", crate::flow::GATE_REPORTS), "../reports/check/pairs.txt".into(), "..".into(), "".into(), "a\\b".into()] {
            assert!(paths.report(&bad).is_err(), "taken as a product report: '{bad}'");
        }
        // Nor a gate out of its folder.
        for bad in ["../pairs", "x/../../pairs", ""] {
            assert!(paths.gate_report(bad).is_err(), "gate '{bad}'");
        }
    }

    /// The pairs gate run twice on the same outputs: the product's
    /// pairs.txt is left as `irsmith pairs` wrote it, byte for byte, and
    /// the gate's report goes to its own file (issue 19: the gate's report
    /// replaced pairs.txt, and the second run could not find its sections).
    #[test]
    fn a_gate_report_leaves_the_product_report_of_its_name() {
        let d = std::env::temp_dir().join(format!("irsmith-gates-apart-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        let paths = Paths::new(Path::new(env!("CARGO_MANIFEST_DIR")), &d.join("out"), &d.join("cache"));
        let product = "cell nand2_1: reference point\npair fits: 1 fit\n";
        flow::write_atomic(&paths.report("pairs.txt").unwrap(), product).unwrap();
        for _ in 0..2 {
            // The gate fails (no pairs.json here) but writes its report.
            assert!(run_gates(&paths, "sky130A", "pairs", 1).is_err());
            assert_eq!(std::fs::read_to_string(paths.report("pairs.txt").unwrap()).unwrap(), product);
            let r = std::fs::read_to_string(paths.gate_report("pairs").unwrap()).unwrap();
            assert!(r.starts_with("gate pairs could not run"), "{r}");
        }
        let _ = std::fs::remove_dir_all(&d);
    }

    /// `check bogus` fails naming the gate and the known ones, and writes
    /// nothing: no reports folder, no report file.
    #[test]
    fn an_unknown_gate_fails_before_anything_is_written() {
        let d = std::env::temp_dir().join(format!("irsmith-gates-unknown-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        let paths = Paths::new(Path::new(env!("CARGO_MANIFEST_DIR")), &d.join("out"), &d.join("cache"));
        for g in ["bogus", "All", "cache ", ""] {
            let e = run_gates(&paths, "sky130A", g, 1).unwrap_err();
            assert!(e.contains(&format!("unknown gate '{g}'")) && e.contains("netlists") && e.contains("path"), "{e}");
            assert!(!d.exists(), "{g}: something was written under {}", d.display());
        }
    }
    #[test]
    fn gates_that_cannot_read_their_input_fail() {
        let d = std::env::temp_dir().join(format!("irsmith-gates-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(d.join("out/results")).unwrap();
        let paths = Paths::new(Path::new(env!("CARGO_MANIFEST_DIR")), &d.join("out"), &d.join("cache"));
        let kit = Kit::locate("sky130A").unwrap();
        for g in ["verdicts", "holdout", "corners", "kit", "liberty", "synth", "path"] {
            let o = run_one(&paths, &kit, g, 1);
            assert!(!o.pass && o.report.contains("could not run"), "{g}: {}", o.report);
        }
        // Garbled results and model files.
        std::fs::write(d.join("out/model.json"), "[{\"cell\": ").unwrap();
        std::fs::write(d.join("out/results/holdout.json"), "not json").unwrap();
        let o = run_one(&paths, &kit, "holdout", 1);
        assert!(!o.pass && o.report.contains("could not run"), "{}", o.report);
        let o = run_one(&paths, &kit, "nokit-gate", 1);
        assert!(!o.pass);
        let o = run_one(&paths, &kit, "entries", 1);
        assert!(!o.pass && o.report.contains("could not run"), "entries: {}", o.report);
        // A project folder without cells/: the gates that read the netlists.
        let bare = Paths::new(&d.join("bare"), &d.join("out"), &d.join("cache"));
        for g in ["netlists", "cache"] {
            let o = run_one(&bare, &kit, g, 1);
            assert!(!o.pass && o.report.contains("could not run"), "{g}: {}", o.report);
        }
        // The kit gate reads UNMET.md for its listed misses: missing, or a
        // row of its section garbled.
        let o = run_one(&bare, &kit, "kit", 1);
        assert!(!o.pass && o.report.contains("could not run") && o.report.contains("UNMET.md"), "kit: {}", o.report);
        std::fs::create_dir_all(d.join("bare")).unwrap();
        std::fs::write(d.join("bare/UNMET.md"), "## Kit agreement per table class\n| cell | class | median error | bound |\n|---|---|---|---|\n| nand3_1 | fall_power | fifty-eight | 40 % |\n").unwrap();
        let o = run_one(&bare, &kit, "kit", 1);
        assert!(!o.pass && o.report.contains("could not run") && o.report.contains("median error"), "kit: {}", o.report);
        let _ = std::fs::remove_dir_all(&d);
    }
}
