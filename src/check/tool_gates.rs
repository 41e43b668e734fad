//! The gates that run OpenSTA and Yosys: every Liberty read clean, the
//! test design mapped and timed, and the timed path against ngspice.
use crate::deck::Kit;
use crate::flow::{self, Paths};
use crate::liberty::{self};
use std::fmt::Write;
use std::path::PathBuf;
use super::gates::*;
use super::written_libs::{classify_files, unread_libraries, why_not_read, written_libraries, Written, WrittenLib};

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
/// naming `library`, the file and whether `merge` wrote it).
pub fn liberty_files_clean(library: &str, files: &[WrittenLib]) -> (bool, String) {
    let mut report = String::new();
    let mut pass = true;
    for w in files {
        let f = &w.path;
        let sta = super::sta::sta_reads_clean(f);
        let own = liberty::read_liberty(f).map_err(|e| e.to_string()).map(|g| liberty::check_power_pins(&g));
        let ok = sta.is_ok() && matches!(&own, Ok(p) if p.is_empty());
        let kind = match &w.merged {
            Some(name) => format!("merged library {name}"),
            None => "not merged".to_string(),
        };
        // sta_reads_clean's error opens with "OpenSTA on <file>".
        let _ = writeln!(report, "{} {library}: {} ({kind}): {}; power-pin check {}", if ok { "PASS" } else { "MISS" }, f.display(), match &sta {
            Ok(()) => "OpenSTA clean".to_string(),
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

/// The lines that name what the gate found and did not read: the
/// lib-variants folders with no Liberty, a missing lib-variants, and the
/// other .lib files under <out> (the per-point copies of validate and of
/// the accuracy gates, one per verdict set, the kit gate's hvt copies),
/// each folder with the reason they are not read.
fn not_read_lines(paths: &Paths, written: &Written, own: &std::path::Path) -> Result<String, String> {
    let mut s = String::new();
    if written.no_variants {
        let _ = writeln!(s, "no folder {}: no variant library was written, none read", paths.out.join("lib-variants").display());
    }
    for d in &written.empty {
        let _ = writeln!(s, "no Liberty file in {}: nothing read there", d.display());
    }
    for (d, n) in unread_libraries(paths, &[own.to_path_buf()])? {
        let _ = writeln!(s, "not read by OpenSTA: {n} Liberty file(s) under {}: {}", d.display(), why_not_read(paths, &d));
    }
    Ok(s)
}

/// OpenSTA reads every Liberty written for the user with no error or
/// warning, and our own reader finds no power-pin problem in any of them:
/// every .lib under out/lib and under each folder of out/lib-variants as
/// found when the gate runs (per-cell and merged; a folder with no merged
/// library is a miss), and the gate's own variant library at the first
/// held-out point. The report names each file read and each written
/// Liberty file it does not read, with why.
pub fn liberty_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    let written = written_libraries(paths)?;
    let (merged, vfiles, what) = variant_library(paths, kit)?;
    let own = merged.parent().map(|p| p.to_path_buf()).unwrap_or_default();
    let mut vfiles = classify_files(vfiles)?;
    vfiles.extend(classify_files(vec![merged])?);
    let mut report = format!(
        "every Liberty written for the user, as found when the gate ran ({} file(s) in {} folder(s) under {} and {}), and the gate's own variant library under {}: each read by OpenSTA and by the project's reader\n",
        written.files(),
        written.folders.len(),
        paths.lib_dir().display(),
        paths.out.join("lib-variants").display(),
        own.display()
    );
    let mut pass = true;
    for f in &written.folders {
        let (p, r) = liberty_files_clean(&f.what, &f.files);
        report.push_str(&r);
        pass &= p;
        if let Some(m) = f.missing_merged() {
            let _ = writeln!(report, "MISS {m}");
            pass = false;
        }
    }
    let (p, r) = liberty_files_clean(&what, &vfiles);
    report.push_str(&r);
    pass &= p;
    report.push_str(&not_read_lines(paths, &written, &own)?);
    Ok(Outcome { gate: "liberty".into(), pass, report })
}

/// Every merged library written for the user (each folder's, found as the
/// liberty gate finds them) and the gate's own variant library, each with
/// its report label; a folder with no merged library is a miss line.
fn merged_libraries(paths: &Paths, kit: &Kit) -> Result<(Vec<(String, PathBuf)>, Vec<String>), String> {
    let written = written_libraries(paths)?;
    let (variant, _, what) = variant_library(paths, kit)?;
    let mut libs = Vec::new();
    let mut misses = Vec::new();
    for f in &written.folders {
        if let Some(m) = f.missing_merged() {
            misses.push(m);
        }
        for w in f.merged() {
            libs.push((format!("{} merged library {} {}", f.what, w.merged.as_deref().unwrap_or_default(), w.path.display()), w.path.clone()));
        }
    }
    libs.push((format!("{what} {}", variant.display()), variant));
    Ok((libs, misses))
}

/// Yosys maps the test design with every merged library written (out/lib's
/// and each folder's of out/lib-variants, found when the gate runs) and
/// the variant library at the first held-out point, onto every cell the
/// library defines (a cell never used fails, named); OpenSTA links and
/// times the mapped netlist with no warning; each library on its own line.
/// A folder of Liberty with no merged library is a miss: nothing there to
/// map.
pub fn synth_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    let (libs, misses) = merged_libraries(paths, kit)?;
    let mut report = String::new();
    let mut pass = misses.is_empty();
    for m in &misses {
        let _ = writeln!(report, "MISS {m}");
    }
    for (label, lib) in libs {
        // A library with no latch cell (a CI run's variant library holds
        // only its modelled sample) is mapped with the design without the
        // latch; every other with the sign-off design itself. Each library
        // maps in a folder of its own, named after its place under out.
        let rel = lib.strip_prefix(&paths.out).unwrap_or(&lib).with_extension("");
        let work = paths.out.join("check").join("synth").join(rel);
        let signoff = paths.root.join(super::path::PATH_DESIGN);
        // A library that cannot be read is this line's miss, not the gate's.
        let r = has_latch_cell(&lib).and_then(|latch| {
            let design = if latch {
                signoff
            } else {
                let text = std::fs::read_to_string(&signoff).map_err(|e| format!("cannot read {}: {e}", signoff.display()))?;
                let p = work.join("signoff_without_latch.v");
                flow::write_atomic(&p, &design_without_latch(&text).map_err(|e| format!("{}: {e}", signoff.display()))?)?;
                p
            };
            // A cell with no timing group (its timing left out of a variant:
            // every arc's verdict misses) has no delay: abc maps by area
            // (it has no delay of that cell to map by), and OpenSTA links
            // and reads the SDC with no warning but times nothing, as no
            // path through that cell has a delay. The nominal library keeps
            // every group, so there a cell without timing is a miss.
            let untimed = cells_without_timing(&lib)?;
            if !untimed.is_empty() && lib.starts_with(paths.lib_dir()) {
                return Err(format!("the nominal library holds no timing group of {}: nothing is left out at the nominal point", untimed.join(", ")));
            }
            // abc maps the logic only (dfflibmap takes the latch from its
            // latch group), so a latch without timing leaves it by delay.
            let abc = if combinational_without_timing(&lib)?.is_empty() { super::synth::AbcMap::Delay } else { super::synth::AbcMap::Area };
            let (mapped, counts) = super::synth::map_every_cell(&lib, &design, super::path::PATH_TOP, &work, abc)?;
            let sdc = paths.root.join(super::path::PATH_SDC);
            let timed = if untimed.is_empty() {
                let rep = super::sta::sta_times_clean(&lib, &mapped, super::path::PATH_TOP, &sdc)?;
                format!("OpenSTA timed it with no warning; worst path arrival {:.4} ns", rep.worst.arrival_ns)
            } else {
                super::sta::sta_links_clean(&lib, &mapped, super::path::PATH_TOP, &sdc)?;
                let how = match abc {
                    super::synth::AbcMap::Area => "abc mapped the logic by area (map -a), having no delay of the logic cells among them to map by",
                    super::synth::AbcMap::Delay => "abc mapped the logic by delay (none of them is a logic cell abc maps)",
                };
                format!("{how}; OpenSTA linked it and read the SDC with no warning; not timed: the library holds no timing group of {} (left out: every arc's verdict misses, UNMET.md), so no path through them has a delay", untimed.join(", "))
            };
            Ok((design, counts, timed))
        });
        match r {
            Ok((design, counts, timed)) => {
                let _ = writeln!(report, "PASS {label}: Yosys mapped {} onto every cell of the library ({}); {timed}", design.display(), super::synth::counts_text(&counts));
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

/// The cells of a Liberty library that have an output pin with no timing
/// group, in the library's order, each with whether abc maps it (no
/// `latch` or `ff` group: dfflibmap maps the sequential ones): what a
/// variant leaves out when every arc's timing verdict of a cell misses.
fn untimed_cells(lib: &std::path::Path) -> Result<Vec<(String, bool)>, String> {
    let g = liberty::read_liberty(lib).map_err(|e| format!("{}: {e}", lib.display()))?;
    let mut out = Vec::new();
    for c in g.groups("cell") {
        let outputs: Vec<&liberty::Group> = c.groups("pin").filter(|p| p.attr("direction").and_then(|v| v.as_str()) == Some("output")).collect();
        if outputs.iter().any(|p| p.groups("timing").next().is_none()) {
            let logic = c.groups("latch").next().is_none() && c.groups("ff").next().is_none();
            out.push((c.arg().to_string(), logic));
        }
    }
    Ok(out)
}

/// The cells of [`untimed_cells`], every one.
pub fn cells_without_timing(lib: &std::path::Path) -> Result<Vec<String>, String> {
    Ok(untimed_cells(lib)?.into_iter().map(|(n, _)| n).collect())
}

/// The cells of [`untimed_cells`] that abc maps.
pub fn combinational_without_timing(lib: &std::path::Path) -> Result<Vec<String>, String> {
    Ok(untimed_cells(lib)?.into_iter().filter(|(_, logic)| *logic).map(|(n, _)| n).collect())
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
        let (_, counts) = crate::check::synth::map_every_cell(&d.join("sample.lib"), &d.join("nolatch.v"), crate::check::path::PATH_TOP, &d.join("w1"), crate::check::synth::AbcMap::Delay).unwrap();
        assert_eq!(counts.keys().map(|s| s.as_str()).collect::<Vec<_>>(), crate::scope::CI_SAMPLE.to_vec());
        assert!(crate::check::synth::map_every_cell(&d.join("sample.lib"), &root.join(crate::check::path::PATH_DESIGN), crate::check::path::PATH_TOP, &d.join("w2"), crate::check::synth::AbcMap::Delay).is_err());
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
        let files: Vec<WrittenLib> = ["a.lib", "b.lib", MERGED_LIB].iter().map(|f| WrittenLib { path: d.join(f), merged: None }).collect();
        for f in &files {
            std::fs::write(&f.path, &good).unwrap();
        }
        let (pass, report) = liberty_files_clean("some library", &files);
        assert!(pass, "{report}");
        std::fs::write(&files[1].path, good.replace("voltage_name : \"VPB\"", "voltage_name : \"VNW\"")).unwrap();
        let (pass, report) = liberty_files_clean("some library", &files);
        assert!(!pass, "{report}");
        assert_eq!(report.matches("MISS").count(), 1, "{report}");
        assert!(report.lines().any(|l| l.starts_with("MISS some library: ") && l.contains("b.lib (not merged)")), "{report}");
        let _ = std::fs::remove_dir_all(&d);
    }

    /// The written Liberty of a variant point as `make` writes it: predict
    /// into lib-variants/<name>/ and merge there under
    /// irsmith_tt_025C_1v80_<name>; (folder, merged library).
    fn write_variant(paths: &Paths, x: &crate::point::Coded) -> (PathBuf, PathBuf) {
        let dir = flow::default_lib_dir(paths, x);
        let files = flow::predict(paths, "sky130A", x, &dir).unwrap();
        let name = format!("{}_{}", liberty_out::MERGED_LIB_NAME, crate::variant::variant_name(x).unwrap());
        let merged = dir.join(format!("{name}.lib"));
        flow::merge(&files, &name, &merged).unwrap();
        (dir, merged)
    }

    /// The sample variant's point (--dvth-p 50mV --l-n 1.05) and another,
    /// as `irsmith predict --point` writes it.
    fn variant_points() -> [crate::point::Coded; 2] {
        [crate::point::Coded([0.5, 0.0, -1.0, 0.0, 0.0, 0.0]), crate::point::Coded([-0.3, 0.4, -0.5, -1.0, 0.2, -0.6])]
    }

    /// A gate case with the nominal library (per-cell and merged) and two
    /// variant folders (variant_points) written and merged; the variants
    /// leave out nand2_1's arc A internal_power (its verdict misses) and,
    /// with `cap_miss`, the whole of o21ai_1 (a pin capacitance misses).
    fn case_with_variants(name: &str, cap_miss: bool) -> (crate::validate::fixtures::GateCase, Kit, [(PathBuf, PathBuf); 2]) {
        let plant = move |s: &str, rs: &mut Vec<CellResult>| {
            if s == "holdout" {
                let r = rs.iter_mut().filter(|r| r.cell == "nand2_1").nth(5).unwrap();
                r.arcs[0].rise_power.values[6][6] *= 1.2;
                if cap_miss {
                    let r = rs.iter_mut().filter(|r| r.cell == "o21ai_1").nth(3).unwrap();
                    r.pin_caps[0].rise *= 1.5;
                    r.pin_caps[0].fall *= 1.5;
                }
            }
        };
        let (c, kit) = case_with_nominal(name, &plant);
        let [a, b] = variant_points();
        let v = [write_variant(&c.paths, &a), write_variant(&c.paths, &b)];
        (c, kit, v)
    }

    /// A gate case whose held-out runs `plant` moves (the verdicts made from
    /// them), with the nominal library written and merged.
    fn case_with_nominal(name: &str, plant: &dyn Fn(&str, &mut Vec<CellResult>)) -> (crate::validate::fixtures::GateCase, Kit) {
        let c = gate_case(name, &[], &models(), plant, true);
        // A latch's nominal library carries its constraints, from their file.
        let cons: Vec<crate::sim::constraint::CellConstraints> = crate::cells::all().iter().filter(|d| d.latch.is_some()).map(crate::predict::liberty_out::tests::synthetic_constraints).collect();
        flow::write_atomic(&flow::constraints_path(&c.paths, "nominal"), &serde_json::to_string(&cons).unwrap()).unwrap();
        let files = flow::predict(&c.paths, "sky130A", &crate::point::Coded::NOMINAL, &c.paths.lib_dir()).unwrap();
        flow::merge(&files, liberty_out::MERGED_LIB_NAME, &c.paths.lib_dir().join(MERGED_LIB)).unwrap();
        (c, Kit::locate("sky130A").unwrap())
    }

    /// A variant whose cells have no timing group left (the latch dlxtp_1's
    /// two arcs and inv_4's one, their verdicts planted past the limit at a
    /// held-out point) is mapped by area, every cell used (abc by delay left
    /// o21ai_1 unused on such a library: the run of 2026-12-20), and linked,
    /// and its line says it is not timed and why; the nominal library is
    /// mapped by delay and timed. A cell without timing in the nominal
    /// library is a miss: nothing is left out at the nominal point.
    #[test]
    fn a_variant_whose_cell_has_no_timing_is_linked_not_timed_the_nominal_must_time() {
        let _g = crate::check::sta::tests::lock();
        let plant = |s: &str, rs: &mut Vec<CellResult>| {
            if s == "holdout" {
                let r = rs.iter_mut().filter(|r| r.cell == "dlxtp_1").nth(2).unwrap();
                assert_eq!(r.arcs.len(), 2, "D and GATE");
                for a in r.arcs.iter_mut() {
                    a.cell_rise.values[3][3] *= 1.5;
                }
                rs.iter_mut().filter(|r| r.cell == "inv_4").nth(2).unwrap().arcs[0].cell_rise.values[3][3] *= 1.5;
            }
        };
        let (c, kit) = case_with_nominal("untimed", &plant);
        let (dir, merged) = write_variant(&c.paths, &variant_points()[0]);
        assert_eq!(cells_without_timing(&merged).unwrap(), vec!["dlxtp_1".to_string(), "inv_4".to_string()]);
        assert!(cells_without_timing(&c.paths.lib_dir().join(MERGED_LIB)).unwrap().is_empty());
        let o = synth_gate(&c.paths, &kit).unwrap();
        assert!(o.pass, "{}", o.report);
        let untimed = "abc mapped the logic by area (map -a), having no delay of the logic cells among them to map by; OpenSTA linked it and read the SDC with no warning; not timed: the library holds no timing group of dlxtp_1, inv_4 (left out: every arc's verdict misses, UNMET.md)";
        assert!(o.report.lines().any(|l| l.starts_with("PASS variant folder ") && l.contains(&format!(" {}: Yosys mapped", merged.display())) && l.contains(untimed)), "{}", o.report);
        assert!(o.report.lines().any(|l| l.starts_with("PASS nominal folder ") && l.contains("OpenSTA timed it with no warning")), "{}", o.report);
        // The scripts Yosys ran: by area for the variant, by delay for the
        // nominal library.
        let script = |rel: &str| std::fs::read_to_string(c.paths.out.join("check/synth").join(rel).join("synth.ys")).unwrap();
        let vrel = merged.strip_prefix(&c.paths.out).unwrap().with_extension("");
        assert!(script(vrel.to_str().unwrap()).contains("+strash;dch;map -a;topo"));
        let nrel = c.paths.lib_dir().join(MERGED_LIB).strip_prefix(&c.paths.out).unwrap().with_extension("");
        assert!(script(nrel.to_str().unwrap()).contains("+strash;dch;map;topo"));
        // The variant's dlxtp_1 in the nominal folder: a miss naming it.
        let nominal = c.paths.lib_dir();
        std::fs::copy(dir.join("dlxtp_1.lib"), nominal.join("dlxtp_1.lib")).unwrap();
        let files: Vec<PathBuf> = crate::cells::all().iter().map(|d| nominal.join(format!("{}.lib", d.name))).collect();
        flow::merge(&files, liberty_out::MERGED_LIB_NAME, &nominal.join(MERGED_LIB)).unwrap();
        let o = synth_gate(&c.paths, &kit).unwrap();
        assert!(!o.pass && o.report.lines().any(|l| l.starts_with("MISS nominal folder") && l.contains("the nominal library holds no timing group of dlxtp_1")), "{}", o.report);
    }

    /// A latch whose enable arc's verdict misses (GATE's timing planted past
    /// the limit at a held-out point, D's within) is written without either
    /// timing group: OpenSTA reads the variant with no warning (with D -> Q
    /// alone it finds no latch enable: Warning 1121, the run of 2026-12-20),
    /// and both gates pass.
    #[test]
    fn a_latch_without_its_enable_arc_is_written_without_its_data_arc() {
        let _g = crate::check::sta::tests::lock();
        let plant = |s: &str, rs: &mut Vec<CellResult>| {
            if s == "holdout" {
                let r = rs.iter_mut().filter(|r| r.cell == "dlxtp_1").nth(2).unwrap();
                let g = r.arcs.iter_mut().find(|a| a.label() == "GATE").expect("the enable arc");
                g.cell_rise.values[3][3] *= 1.5;
            }
        };
        let (c, kit) = case_with_nominal("enable-out", &plant);
        let (dir, merged) = write_variant(&c.paths, &variant_points()[0]);
        let missed: Vec<String> = crate::validate::verdicts::read_model_and_verdicts(&c.paths).unwrap().1.missed().iter().map(|v| format!("{} {}", v.cell, v.entry)).collect();
        assert_eq!(missed, vec!["dlxtp_1 arc GATE timing".to_string()], "only the enable arc's verdict misses");
        let text = std::fs::read_to_string(dir.join("dlxtp_1.lib")).unwrap();
        let (g, h) = liberty::parse_library(&text, "variant").unwrap();
        let cell = liberty::read_cell(&g, &h, "dlxtp_1").unwrap();
        assert!(cell.pin("Q").unwrap().timing.is_empty(), "neither D -> Q nor GATE -> Q is written");
        assert_eq!(cells_without_timing(&merged).unwrap(), vec!["dlxtp_1".to_string()]);
        assert!(combinational_without_timing(&merged).unwrap().is_empty(), "the latch is no cell abc maps");
        let o = liberty_gate(&c.paths, &kit).unwrap();
        assert!(o.pass && !o.report.contains("Warning"), "{}", o.report);
        let o = synth_gate(&c.paths, &kit).unwrap();
        assert!(o.pass, "{}", o.report);
        assert!(o.report.lines().any(|l| l.starts_with("PASS variant folder ") && l.contains("abc mapped the logic by delay (none of them is a logic cell abc maps)") && l.contains("no timing group of dlxtp_1 ")), "{}", o.report);
    }

    /// The cells without a timing group, in the library's order, whichever
    /// cell lacks it; a cell whose one output has a timing group is timed.
    #[test]
    fn cells_without_timing_names_each_in_order() {
        let d = std::env::temp_dir().join(format!("irsmith-untimed-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let cell = |n: &str, timed: bool| format!("  cell ({n}) {{\n    pin (A) {{ direction : input; }}\n    pin (Y) {{ direction : output; function : \"!A\";{} }}\n  }}\n", if timed { " timing () { related_pin : \"A\"; }" } else { "" });
        for (a, b, want) in [(true, false, vec!["b"]), (false, true, vec!["a"]), (false, false, vec!["a", "b"]), (true, true, vec![])] {
            let p = d.join("l.lib");
            std::fs::write(&p, format!("library (l) {{\n{}{}}}\n", cell("a", a), cell("b", b))).unwrap();
            assert_eq!(cells_without_timing(&p).unwrap(), want, "{a} {b}");
        }
        // A latch without timing is no cell abc maps.
        let p = d.join("seq.lib");
        std::fs::write(&p, format!("library (l) {{\n{}  cell (q) {{\n    latch (\"IQ\",\"IQN\") {{ enable : \"G\"; data_in : \"D\"; }}\n    pin (D) {{ direction : input; }}\n    pin (G) {{ direction : input; }}\n    pin (Q) {{ direction : output; function : \"IQ\"; }}\n  }}\n}}\n", cell("a", false))).unwrap();
        assert_eq!(cells_without_timing(&p).unwrap(), vec!["a", "q"]);
        assert_eq!(combinational_without_timing(&p).unwrap(), vec!["a"]);
        std::fs::write(d.join("bad.lib"), "library (l) { cell (a) {").unwrap();
        assert!(cells_without_timing(&d.join("bad.lib")).is_err());
        let _ = std::fs::remove_dir_all(&d);
    }

    fn lines_starting<'a>(report: &'a str, head: &str) -> Vec<&'a str> {
        report.lines().filter(|l| l.starts_with(head)).collect()
    }

    /// Each MISS line with the indented lines under it (a tool's output).
    fn misses(report: &str) -> Vec<String> {
        let mut out: Vec<String> = Vec::new();
        let mut open = false;
        for l in report.lines() {
            if l.starts_with("MISS ") {
                out.push(l.to_string());
                open = true;
            } else if open && l.starts_with(' ') {
                out.last_mut().unwrap().push_str(l);
            } else {
                open = false;
            }
        }
        out
    }

    /// Both gates read what is there: the nominal folder, every variant
    /// folder (the sample variant's and one `predict --point` wrote, each
    /// leaving out the entry whose verdict misses) and the gate's own
    /// variant at the first held-out point, which names what it leaves out
    /// at its top; the liberty gate every file, per-cell and merged, and
    /// the synth gate every merged library, each on its own line. The other
    /// .lib files under out are named as not read. Without verdicts no
    /// variant can be written and both gates fail.
    #[test]
    fn liberty_and_synth_gates_read_every_written_library() {
        let _g = crate::check::sta::tests::lock();
        let (c, kit, [(va, ma), (vb, mb)]) = case_with_variants("toolgates", false);
        // A per-point copy as the holdout gate leaves them.
        flow::write_atomic(&c.paths.out.join("check/holdout/nand2_1-00/nand2_1.lib"), &std::fs::read_to_string(c.paths.lib_dir().join("nand2_1.lib")).unwrap()).unwrap();
        let o = liberty_gate(&c.paths, &kit).unwrap();
        assert!(o.pass, "{}", o.report);
        let n_cells = crate::cells::all().len();
        // Each cell's file and the merged one, in each of the two folders
        // and the nominal one, and the gate's own variant.
        assert_eq!(lines_starting(&o.report, "PASS ").len(), 4 * (n_cells + 1), "{}", o.report);
        assert!(!o.report.contains("MISS"), "{}", o.report);
        assert!(o.report.starts_with(&format!("every Liberty written for the user, as found when the gate ran ({} file(s) in 3 folder(s)", 3 * (n_cells + 1))), "{}", o.report);
        assert_eq!(lines_starting(&o.report, "PASS nominal folder ").len(), n_cells + 1, "{}", o.report);
        for (dir, merged) in [(&va, &ma), (&vb, &mb)] {
            let name = dir.file_name().unwrap().to_string_lossy().to_string();
            let head = format!("PASS variant folder {name} ({}): ", dir.display());
            assert_eq!(lines_starting(&o.report, &head).len(), n_cells + 1, "{}", o.report);
            assert!(o.report.contains(&format!("{head}{} (merged library irsmith_tt_025C_1v80_{name})", merged.display())), "{}", o.report);
            assert!(o.report.contains(&format!("{head}{} (not merged)", dir.join("nand2_1.lib").display())), "{}", o.report);
        }
        assert!(o.report.lines().any(|l| l.starts_with("PASS variant library irsmith_hold00_tt_025C_1v80 (held-out point hold-00") && l.contains("irsmith_hold00_tt_025C_1v80.lib (merged library irsmith_hold00_tt_025C_1v80)")), "{}", o.report);
        assert!(o.report.lines().any(|l| l.starts_with(&format!("not read by OpenSTA: 1 Liberty file(s) under {}:", c.paths.out.join("check/holdout").display()))), "{}", o.report);
        assert_eq!(lines_starting(&o.report, "not read by OpenSTA: ").len(), 1, "the gate's own variant is read: {}", o.report);
        let text = std::fs::read_to_string(c.paths.out.join("check/variant/lib/nand2_1.lib")).unwrap();
        assert!(text.contains("left out (its verdict misses the specification's limit): nand2_1 arc A when B internal_power: worst error"), "{text}");
        for t in [text, std::fs::read_to_string(vb.join("nand2_1.lib")).unwrap()] {
            let (g, h) = liberty::parse_library(&t, "variant").unwrap();
            let cell = liberty::read_cell(&g, &h, "nand2_1").unwrap();
            let y = cell.pin("Y").unwrap();
            assert!(y.internal_power.iter().all(|p| p.related_pin.as_deref() != Some("A")));
            assert_eq!(y.timing.len(), 2);
        }
        let nominal = std::fs::read_to_string(c.paths.lib_dir().join("nand2_1.lib")).unwrap();
        assert!(!nominal.contains("left out"), "nothing is left out at the nominal point");
        let o = synth_gate(&c.paths, &kit).unwrap();
        assert!(o.pass, "{}", o.report);
        assert_eq!(lines_starting(&o.report, "PASS ").len(), 4, "{}", o.report);
        assert!(o.report.lines().any(|l| l.starts_with("PASS nominal folder ") && l.contains(&format!("merged library {} ", liberty_out::MERGED_LIB_NAME))), "{}", o.report);
        for m in [&ma, &mb] {
            assert!(o.report.lines().any(|l| l.starts_with("PASS variant folder ") && l.contains(&format!(" {}: Yosys mapped", m.display()))), "{}", o.report);
        }
        assert!(o.report.lines().any(|l| l.starts_with("PASS variant library")), "{}", o.report);
        // Counts of tests/cases/signoff.v on this synthetic library.
        assert!(o.report.contains("onto every cell of the library (dlxtp_1 x1, inv_4 x5, mux2i_1 x1, nand2_1 x1, nand3_1 x1, o21ai_1 x1, xnor2_1 x17)"), "{}", o.report);
        // One cell more in the nominal library, which abc may not use: the
        // nominal line misses naming it, the variants' lines still pass.
        let merged = c.paths.lib_dir().join(MERGED_LIB);
        let text = std::fs::read_to_string(&merged).unwrap();
        let end = text.rfind('}').unwrap();
        let spare = "  cell (nand2_spare) {\n    area : 3.7536;\n    dont_use : true;\n    pin (A) { direction : input; capacitance : 0.0024; }\n    pin (B) { direction : input; capacitance : 0.0024; }\n    pin (Y) { direction : output; function : \"(!A) | (!B)\"; timing () { related_pin : \"A\"; } }\n  }\n";
        std::fs::write(&merged, format!("{}{spare}{}", &text[..end], &text[end..])).unwrap();
        let o = synth_gate(&c.paths, &kit).unwrap();
        assert!(!o.pass, "{}", o.report);
        assert!(o.report.lines().any(|l| l.starts_with("MISS nominal folder") && l.contains("never uses nand2_spare of the library")), "{}", o.report);
        assert_eq!(lines_starting(&o.report, "PASS ").len(), 3, "{}", o.report);
        std::fs::write(&merged, &text).unwrap();
        std::fs::remove_file(crate::validate::verdicts::verdicts_path(&c.paths)).unwrap();
        for e in [liberty_gate(&c.paths, &kit).err(), synth_gate(&c.paths, &kit).err()] {
            assert!(e.as_deref().is_some_and(|e| e.contains("run irsmith validate")), "{e:?}");
        }
    }

    /// A file garbled (cut in half) or one OpenSTA warns on (a timing arc
    /// from a pin the cell lacks), each in a per-cell and in a merged file,
    /// in the first and in the last variant folder: the liberty gate fails
    /// with one MISS line, naming that file, while every other file passes. A folder
    /// with Liberty but no merged library fails both gates naming the
    /// folder, its files still read; an empty variant folder is named; a
    /// lib/ with no Liberty, or none, and neither gate runs.
    #[test]
    fn a_bad_or_unmerged_variant_folder_fails_naming_it_while_the_rest_pass() {
        let _g = crate::check::sta::tests::lock();
        let (c, kit, [(va, ma), (vb, mb)]) = case_with_variants("toolgates-bad", false);
        let n_cells = crate::cells::all().len();
        let total = 4 * (n_cells + 1);
        // Each kind of bad file in a per-cell and in a merged file, in the
        // first folder and in the last.
        let garbled = |t: &str| t[..t.len() / 2].to_string();
        let warned = |t: &str| t.replacen("related_pin : \"A\";", "related_pin : \"Z\";", 1);
        let plants: [(&str, PathBuf, &dyn Fn(&str) -> String, &str); 4] = [
            ("garbled per-cell file, first folder", va.join("nand2_1.lib"), &garbled, "Error: "),
            ("warned merged library, first folder", ma.clone(), &warned, "port Z not found."),
            ("warned per-cell file, last folder", vb.join("xnor2_1.lib"), &warned, "port Z not found."),
            ("garbled merged library, last folder", mb.clone(), &garbled, "Error: "),
        ];
        for (label, f, plant, says) in plants {
            let text = std::fs::read_to_string(&f).unwrap();
            assert!(text.contains("related_pin : \"A\";"), "{label}");
            std::fs::write(&f, plant(&text)).unwrap();
            let o = liberty_gate(&c.paths, &kit).unwrap();
            assert!(!o.pass, "{label}: {}", o.report);
            let misses = misses(&o.report);
            assert_eq!(misses.len(), 1, "{label}: {}", o.report);
            assert!(misses[0].contains(&format!("{} (", f.display())) && misses[0].contains(says), "{label}: {}", misses[0]);
            // A warning is OpenSTA's alone: the project's reader takes the file.
            assert!(says == "Error: " || misses[0].ends_with("power-pin check clean"), "{label}: {}", misses[0]);
            assert_eq!(lines_starting(&o.report, "PASS ").len(), total - 1, "{label}: {}", o.report);
            std::fs::write(&f, &text).unwrap();
        }
        // A garbled merged library: the synth gate's line for it misses,
        // naming it; the other three libraries pass.
        let text = std::fs::read_to_string(&ma).unwrap();
        std::fs::write(&ma, &text[..text.len() / 2]).unwrap();
        let o = synth_gate(&c.paths, &kit).unwrap();
        assert!(!o.pass, "{}", o.report);
        let misses = lines_starting(&o.report, "MISS ");
        assert!(misses.len() == 1 && misses[0].contains(&ma.display().to_string()), "{}", o.report);
        assert_eq!(lines_starting(&o.report, "PASS ").len(), 3, "{}", o.report);
        std::fs::write(&ma, &text).unwrap();
        // The last folder without its merged library (what `predict` alone
        // writes), and an empty folder: both gates miss naming the folder;
        // the liberty gate still reads the folder's per-cell files.
        std::fs::remove_file(&mb).unwrap();
        std::fs::create_dir_all(c.paths.out.join("lib-variants/zz_empty")).unwrap();
        let o = liberty_gate(&c.paths, &kit).unwrap();
        assert!(!o.pass, "{}", o.report);
        let misses = lines_starting(&o.report, "MISS ");
        assert!(misses.len() == 1 && misses[0].starts_with(&format!("MISS variant folder {} ({}): {} Liberty file(s) and no merged library", vb.file_name().unwrap().to_string_lossy(), vb.display(), n_cells)), "{}", o.report);
        assert_eq!(lines_starting(&o.report, "PASS ").len(), total - 1, "{}", o.report);
        assert!(o.report.contains(&format!("no Liberty file in {}: nothing read there", c.paths.out.join("lib-variants/zz_empty").display())), "{}", o.report);
        let o = synth_gate(&c.paths, &kit).unwrap();
        assert!(!o.pass, "{}", o.report);
        let misses = lines_starting(&o.report, "MISS ");
        assert!(misses.len() == 1 && misses[0].contains(&format!("({}): {} Liberty file(s) and no merged library", vb.display(), n_cells)), "{}", o.report);
        assert_eq!(lines_starting(&o.report, "PASS ").len(), 3, "{}", o.report);
        // No Liberty in lib/, then no lib/: neither gate runs.
        let lib = c.paths.lib_dir();
        let keep = c.paths.out.join("lib-kept");
        std::fs::rename(&lib, &keep).unwrap();
        std::fs::create_dir_all(&lib).unwrap();
        for e in [liberty_gate(&c.paths, &kit).err(), synth_gate(&c.paths, &kit).err()] {
            assert!(e.as_deref().is_some_and(|e| e.contains("no Liberty file in") && e.contains(&lib.display().to_string())), "{e:?}");
        }
        std::fs::remove_dir_all(&lib).unwrap();
        for e in [liberty_gate(&c.paths, &kit).err(), synth_gate(&c.paths, &kit).err()] {
            assert!(e.as_deref().is_some_and(|e| e.contains("no folder") && e.contains(&lib.display().to_string())), "{e:?}");
        }
    }

    /// A variant folder whose library lacks a whole cell (o21ai_1: a pin
    /// capacitance's verdict misses) besides the group left out: both
    /// gates read it and pass, the synth gate mapping the design onto the
    /// cells the library has.
    #[test]
    fn a_variant_library_without_a_cell_is_read_and_mapped() {
        let _g = crate::check::sta::tests::lock();
        let (c, kit, [(va, ma), _]) = case_with_variants("toolgates-nocell", true);
        assert!(!va.join("o21ai_1.lib").exists() && !crate::check::synth::liberty_cell_names(&std::fs::read_to_string(&ma).unwrap()).contains("o21ai_1"));
        let o = liberty_gate(&c.paths, &kit).unwrap();
        assert!(o.pass, "{}", o.report);
        let o = synth_gate(&c.paths, &kit).unwrap();
        assert!(o.pass, "{}", o.report);
        let line = o.report.lines().find(|l| l.contains(&format!(" {}: Yosys mapped", ma.display()))).unwrap();
        assert!(line.starts_with("PASS ") && !line.contains("o21ai_1"), "{line}");
    }
}
