//! The gates that run OpenSTA and Yosys: every Liberty read clean, the
//! test design mapped and timed, and the timed path against ngspice.
use crate::deck::Kit;
use crate::flow::Paths;
use crate::liberty::{self};
use std::fmt::Write;
use std::path::PathBuf;
use super::gates::*;

fn liberty_files(paths: &Paths) -> Result<Vec<PathBuf>, String> {
    let dir = paths.lib_dir();
    let mut v: Vec<PathBuf> = std::fs::read_dir(&dir)
        .map_err(|e| format!("cannot read {}: {e} (run `make` first)", dir.display()))?
        .flatten()
        .map(|e| e.path())
        .filter(|p| p.extension().is_some_and(|x| x == "lib"))
        .collect();
    v.sort();
    if v.is_empty() {
        return Err(format!("no Liberty files in {}", dir.display()));
    }
    Ok(v)
}
/// OpenSTA reads every Liberty written with no error or warning, and our
/// own reader finds no power-pin problem in any of them.
pub fn liberty_gate(paths: &Paths) -> Result<Outcome, String> {
    let files = liberty_files(paths)?;
    if !files.iter().any(|f| f.ends_with(MERGED_LIB)) {
        return Err(format!("the merged library {MERGED_LIB} is missing from {}", paths.lib_dir().display()));
    }
    let mut report = String::from("every Liberty written, read by OpenSTA and by the project's reader\n");
    let mut pass = true;
    for f in &files {
        let sta = super::sta::sta_reads_clean(f);
        let own = liberty::read_liberty(f).map_err(|e| e.to_string()).map(|g| liberty::check_power_pins(&g));
        let ok = sta.is_ok() && matches!(&own, Ok(p) if p.is_empty());
        let _ = writeln!(report, "{} {}: OpenSTA {}; power-pin check {}", if ok { "PASS" } else { "MISS" }, f.display(), match &sta {
            Ok(()) => "clean".to_string(),
            Err(e) => e.clone(),
        }, match &own {
            Ok(p) if p.is_empty() => "clean".to_string(),
            Ok(p) => p.join("; "),
            Err(e) => e.clone(),
        });
        pass &= ok;
    }
    Ok(Outcome { gate: "liberty".into(), pass, report })
}

/// Yosys maps the test design with the merged library, OpenSTA links and
/// times the mapped netlist with no warning.
pub fn synth_gate(paths: &Paths) -> Result<Outcome, String> {
    let lib = paths.lib_dir().join(MERGED_LIB);
    let work = paths.out.join("check").join("synth");
    let design = paths.root.join(super::path::CHAIN_DESIGN);
    let mapped = super::synth::map_design(&lib, &design, super::path::CHAIN_TOP, &work)?;
    let rep = super::sta::sta_times_clean(&lib, &mapped, super::path::CHAIN_TOP, &paths.root.join(super::path::CHAIN_SDC))?;
    let report = format!("Yosys mapped {} with {}; OpenSTA timed it with no warning\nworst path arrival {:.4} ns\n", design.display(), lib.display(), rep.worst.arrival_ns);
    Ok(Outcome { gate: "synth".into(), pass: true, report })
}

/// The timed path: OpenSTA from the predicted Liberty against ngspice on the
/// transistor netlists, within the specification's 10 % over the path.
pub fn path_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    let lib = paths.lib_dir().join(MERGED_LIB);
    let work = paths.out.join("check").join("path");
    let r = super::path::check_timed_path(kit, &paths.root, &lib, &paths.root.join(super::path::CHAIN_DESIGN), super::path::CHAIN_TOP, &paths.root.join(super::path::CHAIN_SDC), &work)?;
    Ok(Outcome { gate: "path".into(), pass: r.pass, report: format!("{}\n", r.summary()) })
}


#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::accuracy::fixtures::{header, synthetic};
    use crate::predict::liberty_out;
    use crate::cells;
    use std::path::Path;

    /// The liberty gate over several files: one file with a pg_pin whose
    /// voltage_name has no voltage_map fails the gate while the others pass.
    #[test]
    fn liberty_gate_fails_on_one_bad_file_among_good_ones() {
        let d = std::env::temp_dir().join(format!("irsmith-libgate-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        let paths = Paths::new(Path::new(env!("CARGO_MANIFEST_DIR")), &d.join("out"), &d.join("cache"));
        let r = synthetic();
        let good = liberty_out::cell_library("t", cells::find("nand2_1").unwrap(), &r, &header(), 1.0, &[]).to_string();
        std::fs::create_dir_all(paths.lib_dir()).unwrap();
        for f in ["a.lib", "b.lib", MERGED_LIB] {
            std::fs::write(paths.lib_dir().join(f), &good).unwrap();
        }
        let o = liberty_gate(&paths).unwrap();
        assert!(o.pass, "{}", o.report);
        std::fs::write(paths.lib_dir().join("b.lib"), good.replace("voltage_name : \"VPB\"", "voltage_name : \"VNW\"")).unwrap();
        let o = liberty_gate(&paths).unwrap();
        assert!(!o.pass, "{}", o.report);
        assert_eq!(o.report.matches("MISS").count(), 1, "{}", o.report);
        let _ = std::fs::remove_dir_all(&d);
    }

}
