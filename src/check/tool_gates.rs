//! The gates that run OpenSTA and Yosys: every Liberty read clean, the
//! test design mapped and timed, and the timed path against ngspice.
use crate::deck::Kit;
use crate::flow::{self, Paths};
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
/// The variant library the liberty and synth gates also read: the
/// predicted Liberty at the first held-out point, written by `predict` with
/// the entries whose verdict misses left out, one file per cell under
/// out/check/variant/lib, merged under a library name of its own.
pub const VARIANT_LIB_NAME: &str = concat!("irsmith_hold00_", crate::predict::liberty_out::corner!());

/// Write the variant library; (merged file, per-cell files, what it is).
pub fn variant_library(paths: &Paths, kit: &Kit) -> Result<(PathBuf, Vec<PathBuf>, String), String> {
    let x = crate::doe::holdout_points()[0];
    let dir = paths.out.join("check").join("variant");
    let lib_dir = dir.join("lib");
    // A cell left out by its verdicts must not be read from an earlier run.
    if lib_dir.exists() {
        std::fs::remove_dir_all(&lib_dir).map_err(|e| format!("cannot clear {}: {e}", lib_dir.display()))?;
    }
    let files = flow::predict(paths, &kit.name, &x, &lib_dir)?;
    let merged = dir.join(format!("{VARIANT_LIB_NAME}.lib"));
    flow::merge(&files, VARIANT_LIB_NAME, &merged)?;
    let coded: Vec<String> = x.0.iter().map(|v| format!("{v:.4}")).collect();
    Ok((merged, files, format!("variant library {VARIANT_LIB_NAME} (held-out point hold-00, coded {})", coded.join(", "))))
}

/// OpenSTA and the project's reader on each file; (all clean, report lines
/// naming `library` and the file).
pub fn liberty_files_clean(library: &str, files: &[PathBuf]) -> (bool, String) {
    let mut report = String::new();
    let mut pass = true;
    for f in files {
        let sta = super::sta::sta_reads_clean(f);
        let own = liberty::read_liberty(f).map_err(|e| e.to_string()).map(|g| liberty::check_power_pins(&g));
        let ok = sta.is_ok() && matches!(&own, Ok(p) if p.is_empty());
        let _ = writeln!(report, "{} {library}: {}: OpenSTA {}; power-pin check {}", if ok { "PASS" } else { "MISS" }, f.display(), match &sta {
            Ok(()) => "clean".to_string(),
            Err(e) => e.clone(),
        }, match &own {
            Ok(p) if p.is_empty() => "clean".to_string(),
            Ok(p) => p.join("; "),
            Err(e) => e.clone(),
        });
        pass &= ok;
    }
    (pass, report)
}

/// OpenSTA reads every Liberty written with no error or warning, and our
/// own reader finds no power-pin problem in any of them: the nominal
/// library (out/lib) and the variant library at the first held-out point.
pub fn liberty_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    let files = liberty_files(paths)?;
    if !files.iter().any(|f| f.ends_with(MERGED_LIB)) {
        return Err(format!("the merged library {MERGED_LIB} is missing from {}", paths.lib_dir().display()));
    }
    let mut report = String::from("every Liberty written, read by OpenSTA and by the project's reader\n");
    let (p1, r1) = liberty_files_clean(&format!("nominal library ({})", paths.lib_dir().display()), &files);
    report.push_str(&r1);
    let (merged, mut vfiles, what) = variant_library(paths, kit)?;
    vfiles.push(merged);
    let (p2, r2) = liberty_files_clean(&what, &vfiles);
    report.push_str(&r2);
    Ok(Outcome { gate: "liberty".into(), pass: p1 && p2, report })
}

/// Yosys maps the test design with the merged library onto every cell the
/// library defines (a cell never used fails, named), OpenSTA links and
/// times the mapped netlist with no warning: the nominal library and the
/// variant library at the first held-out point, each on its own line.
pub fn synth_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    let nominal = paths.lib_dir().join(MERGED_LIB);
    if !nominal.is_file() {
        return Err(format!("the merged library {} is missing (run `make` first)", nominal.display()));
    }
    let (variant, _, what) = variant_library(paths, kit)?;
    let mut report = String::new();
    let mut pass = true;
    for (label, tag, lib) in [(format!("nominal library {}", nominal.display()), "nominal", nominal.clone()), (format!("{what} {}", variant.display()), "variant", variant)] {
        // A library with no latch cell (a CI run's variant library holds
        // only its modelled sample) is mapped with the design without the
        // latch; every other with the sign-off design itself.
        let work = paths.out.join("check").join("synth").join(tag);
        let signoff = paths.root.join(super::path::PATH_DESIGN);
        let design = if has_latch_cell(&lib)? {
            signoff
        } else {
            let text = std::fs::read_to_string(&signoff).map_err(|e| format!("cannot read {}: {e}", signoff.display()))?;
            let p = work.join("signoff_without_latch.v");
            flow::write_atomic(&p, &design_without_latch(&text).map_err(|e| format!("{}: {e}", signoff.display()))?)?;
            p
        };
        let r = super::synth::map_every_cell(&lib, &design, super::path::PATH_TOP, &work)
            .and_then(|(mapped, counts)| super::sta::sta_times_clean(&lib, &mapped, super::path::PATH_TOP, &paths.root.join(super::path::PATH_SDC)).map(|rep| (counts, rep)));
        match r {
            Ok((counts, rep)) => {
                let _ = writeln!(
                    report,
                    "PASS {label}: Yosys mapped {} onto every cell of the library ({}); OpenSTA timed it with no warning; worst path arrival {:.4} ns",
                    design.display(),
                    super::synth::counts_text(&counts),
                    rep.worst.arrival_ns
                );
            }
            Err(e) => {
                let _ = writeln!(report, "MISS {label}: {e}");
                pass = false;
            }
        }
    }
    Ok(Outcome { gate: "synth".into(), pass, report })
}

/// The sign-off design without its latch, for a library with no latch
/// cell (a CI run's variant library holds only the sample's cells): the
/// one instance of Yosys's `$_DLATCH_P_` becomes a wire from its D net to
/// its Q net (`assign q = y;`), everything else as written, so the two
/// designs cannot drift apart. A design with no such instance, or more
/// than one, or one whose D or Q cannot be read, is an error.
pub fn design_without_latch(text: &str) -> Result<String, String> {
    let lines: Vec<&str> = text.lines().collect();
    let at: Vec<usize> = lines.iter().enumerate().filter(|(_, l)| l.contains("$_DLATCH_P_") && !l.trim_start().starts_with("//")).map(|(k, _)| k).collect();
    let [k] = at.as_slice() else {
        return Err(format!("{} instances of $_DLATCH_P_, one expected", at.len()));
    };
    let l = lines[*k];
    let net = |port: &str| -> Result<String, String> {
        let i = l.find(&format!(".{port}(")).ok_or_else(|| format!("the latch instance names no .{port}(): {l}"))?;
        let rest = &l[i + port.len() + 2..];
        let n = rest.split(')').next().unwrap_or("").trim();
        if n.is_empty() || !n.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(format!("the latch instance's .{port}() is not a plain net: {l}"));
        }
        Ok(n.to_string())
    };
    let (d, q) = (net("D")?, net("Q")?);
    let mut out: Vec<String> = lines.iter().map(|s| s.to_string()).collect();
    out[*k] = format!("  assign {q} = {d}; // the latch taken out: no latch cell in the library");
    Ok(out.join("\n") + "\n")
}

/// Whether a Liberty library defines a cell with a `latch` group.
pub fn has_latch_cell(lib: &std::path::Path) -> Result<bool, String> {
    let g = liberty::read_liberty(lib).map_err(|e| format!("{}: {e}", lib.display()))?;
    let found = g.groups("cell").any(|c| c.groups("latch").next().is_some());
    Ok(found)
}

/// The timed path: OpenSTA from the predicted Liberty against ngspice on the
/// transistor netlists, within the specification's 10 % over the path.
pub fn path_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    let lib = paths.lib_dir().join(MERGED_LIB);
    let work = paths.out.join("check").join("path");
    let r = super::path::check_timed_path(kit, &paths.root, &lib, &paths.root.join(super::path::PATH_DESIGN), super::path::PATH_TOP, &paths.root.join(super::path::PATH_SDC), &work)?;
    Ok(Outcome { gate: "path".into(), pass: r.pass, report: format!("{}\n", r.summary()) })
}


#[cfg(test)]
mod tests {
    use super::*;
    use crate::validate::fixtures::{gate_case, header, models, synthetic};
    use crate::predict::liberty_out;
    use crate::cells;
    use crate::sim::result::CellResult;
    use std::path::Path;

    /// A library with a latch cell is mapped with the sign-off design, one
    /// without (a CI run's variant library: the sample's cells) with the
    /// design without its latch, onto every cell it defines; the sign-off
    /// design itself cannot map onto a library without a latch cell; a
    /// garbled library is an error, not a choice.
    #[test]
    fn a_library_without_a_latch_cell_maps_the_design_without_the_latch() {
        let _g = crate::check::sta::tests::lock();
        let d = std::env::temp_dir().join(format!("irsmith-nolatch-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        let full = crate::check::sta::tests::scalar_lib();
        let g = crate::liberty::parse::parse_liberty(&full, "scalar").unwrap();
        let others: Vec<&str> = crate::scope::Scope::Ci.nominal_only().unwrap();
        let sample = crate::check::samples::without_cells(&g, &others);
        std::fs::write(d.join("full.lib"), &full).unwrap();
        std::fs::write(d.join("sample.lib"), sample.to_string()).unwrap();
        assert!(has_latch_cell(&d.join("full.lib")).unwrap());
        assert!(!has_latch_cell(&d.join("sample.lib")).unwrap());
        std::fs::write(d.join("garbled.lib"), full.replacen("cell (", "cell ((", 1)).unwrap();
        assert!(has_latch_cell(&d.join("garbled.lib")).is_err());
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(root.join(crate::check::path::PATH_DESIGN)).unwrap();
        let without = design_without_latch(&text).unwrap();
        assert!(without.contains("assign q = y;") && !without.lines().any(|l| l.contains("$_DLATCH_P_") && !l.trim_start().starts_with("//")), "{without}");
        assert_eq!(without.lines().count(), text.lines().count(), "one line changed, none added");
        std::fs::write(d.join("nolatch.v"), &without).unwrap();
        let (_, counts) = crate::check::synth::map_every_cell(&d.join("sample.lib"), &d.join("nolatch.v"), crate::check::path::PATH_TOP, &d.join("w1")).unwrap();
        assert_eq!(counts.keys().map(|s| s.as_str()).collect::<Vec<_>>(), crate::scope::CI_SAMPLE.to_vec());
        assert!(crate::check::synth::map_every_cell(&d.join("sample.lib"), &root.join(crate::check::path::PATH_DESIGN), crate::check::path::PATH_TOP, &d.join("w2")).is_err());
        std::fs::remove_dir_all(&d).ok();
    }

    /// The latch-free design: no latch instance, two, or one whose D or Q
    /// is not a plain net is an error; a commented-out instance is not one.
    #[test]
    fn the_design_without_latch_refuses_what_it_cannot_read() {
        let one = "module m (g, y, q);\n  \\$_DLATCH_P_ l (.E(g), .D(y), .Q(q));\nendmodule\n";
        assert_eq!(design_without_latch(one).unwrap().lines().nth(1).unwrap().trim_start().split(';').next().unwrap(), "assign q = y");
        assert!(design_without_latch("module m; endmodule").unwrap_err().contains("0 instances"));
        let two = one.replace("endmodule", "  \\$_DLATCH_P_ k (.E(g), .D(y), .Q(r));\nendmodule");
        assert!(design_without_latch(&two).unwrap_err().contains("2 instances"));
        let commented = format!("// \\$_DLATCH_P_ in a comment\n{one}");
        assert!(design_without_latch(&commented).is_ok());
        assert!(design_without_latch(&one.replace(".D(y)", ".D(y[0])")).unwrap_err().contains("not a plain net"));
        assert!(design_without_latch(&one.replace(".Q(q)", "")).unwrap_err().contains("names no .Q()"));
    }

    /// Several files: one with a pg_pin whose voltage_name has no
    /// voltage_map fails while the others pass, and the line names it.
    #[test]
    fn one_bad_liberty_file_among_good_ones_fails() {
        let d = std::env::temp_dir().join(format!("irsmith-libgate-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        let r = synthetic();
        let good = liberty_out::cell_library("t", cells::find("nand2_1").unwrap(), &r, &header(), Some(1.0), &[]).to_string();
        let files: Vec<PathBuf> = ["a.lib", "b.lib", MERGED_LIB].iter().map(|f| d.join(f)).collect();
        for f in &files {
            std::fs::write(f, &good).unwrap();
        }
        let (pass, report) = liberty_files_clean("some library", &files);
        assert!(pass, "{report}");
        std::fs::write(&files[1], good.replace("voltage_name : \"VPB\"", "voltage_name : \"VNW\"")).unwrap();
        let (pass, report) = liberty_files_clean("some library", &files);
        assert!(!pass, "{report}");
        assert_eq!(report.matches("MISS").count(), 1, "{report}");
        assert!(report.lines().any(|l| l.starts_with("MISS some library: ") && l.contains("b.lib")), "{report}");
        let _ = std::fs::remove_dir_all(&d);
    }

    /// Both gates read the nominal library and the variant library at the
    /// first held-out point, which leaves out the entry whose verdict misses
    /// and names it at its top. Without verdicts no variant can be written
    /// and both gates fail.
    #[test]
    fn liberty_and_synth_gates_read_the_nominal_and_the_variant_library() {
        let plant = |s: &str, rs: &mut Vec<CellResult>| {
            if s == "holdout" {
                let r = rs.iter_mut().filter(|r| r.cell == "nand2_1").nth(5).unwrap();
                r.arcs[0].rise_power.values[6][6] *= 1.2;
            }
        };
        let c = gate_case("toolgates", &[], &models(), &plant, true);
        // A latch's nominal library carries its constraints, from their file.
        let cons: Vec<crate::sim::constraint::CellConstraints> = crate::cells::all().iter().filter(|d| d.latch.is_some()).map(crate::predict::liberty_out::tests::synthetic_constraints).collect();
        flow::write_atomic(&flow::constraints_path(&c.paths, "nominal"), &serde_json::to_string(&cons).unwrap()).unwrap();
        let kit = Kit::locate("sky130A").unwrap();
        let files = flow::predict(&c.paths, "sky130A", &crate::point::Coded::NOMINAL, &c.paths.lib_dir()).unwrap();
        flow::merge(&files, liberty_out::MERGED_LIB_NAME, &c.paths.lib_dir().join(MERGED_LIB)).unwrap();
        let o = liberty_gate(&c.paths, &kit).unwrap();
        assert!(o.pass, "{}", o.report);
        assert!(o.report.lines().any(|l| l.starts_with("PASS nominal library")), "{}", o.report);
        assert!(o.report.lines().any(|l| l.starts_with("PASS variant library irsmith_hold00_tt_025C_1v80 (held-out point hold-00") && l.contains("irsmith_hold00_tt_025C_1v80.lib")), "{}", o.report);
        let text = std::fs::read_to_string(c.paths.out.join("check/variant/lib/nand2_1.lib")).unwrap();
        assert!(text.contains("left out (its verdict misses the specification's limit): nand2_1 arc A when B internal_power: worst error"), "{text}");
        let (g, h) = liberty::parse_library(&text, "variant").unwrap();
        let cell = liberty::read_cell(&g, &h, "nand2_1").unwrap();
        let y = cell.pin("Y").unwrap();
        assert!(y.internal_power.iter().all(|p| p.related_pin.as_deref() != Some("A")));
        assert_eq!(y.timing.len(), 2);
        let nominal = std::fs::read_to_string(c.paths.lib_dir().join("nand2_1.lib")).unwrap();
        assert!(!nominal.contains("left out"), "nothing is left out at the nominal point");
        let o = synth_gate(&c.paths, &kit).unwrap();
        assert!(o.pass, "{}", o.report);
        assert!(o.report.lines().any(|l| l.starts_with("PASS nominal library")) && o.report.lines().any(|l| l.starts_with("PASS variant library")), "{}", o.report);
        // Counts of tests/cases/signoff.v on this synthetic library.
        assert!(o.report.contains("onto every cell of the library (dlxtp_1 x1, inv_4 x5, mux2i_1 x1, nand2_1 x1, nand3_1 x1, o21ai_1 x1, xnor2_1 x17)"), "{}", o.report);
        // One cell more in the nominal library, which abc may not use: the
        // nominal line misses naming it, the variant line still passes.
        let merged = c.paths.lib_dir().join(MERGED_LIB);
        let text = std::fs::read_to_string(&merged).unwrap();
        let end = text.rfind('}').unwrap();
        let spare = "  cell (nand2_spare) {\n    area : 3.7536;\n    dont_use : true;\n    pin (A) { direction : input; capacitance : 0.0024; }\n    pin (B) { direction : input; capacitance : 0.0024; }\n    pin (Y) { direction : output; function : \"(!A) | (!B)\"; }\n  }\n";
        std::fs::write(&merged, format!("{}{spare}{}", &text[..end], &text[end..])).unwrap();
        let o = synth_gate(&c.paths, &kit).unwrap();
        assert!(!o.pass, "{}", o.report);
        assert!(o.report.lines().any(|l| l.starts_with("MISS nominal library") && l.contains("never uses nand2_spare of the library")), "{}", o.report);
        assert!(o.report.lines().any(|l| l.starts_with("PASS variant library")), "{}", o.report);
        std::fs::write(&merged, &text).unwrap();
        std::fs::remove_file(crate::validate::verdicts::verdicts_path(&c.paths)).unwrap();
        for e in [liberty_gate(&c.paths, &kit).err(), synth_gate(&c.paths, &kit).err()] {
            assert!(e.as_deref().is_some_and(|e| e.contains("run irsmith validate")), "{e:?}");
        }
    }
}
