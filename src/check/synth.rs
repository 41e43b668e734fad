//! Yosys gate: map a small design onto a Liberty library and read back the
//! mapped netlist. The script is sta/synth.ys.tmpl, built into the binary.
//! A run fails on a non-zero exit, an ERROR or a Yosys warning, a missing
//! output, an empty netlist, or a cell the library does not define. The synth
//! gate also fails if a cell the library defines is never used
//! (map_every_cell), so the test design exercises the whole library.
use super::sta::run_tool;
use crate::tool_run::YOSYS_LIMIT;
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::time::Duration;

const SYNTH_TMPL: &str = include_str!("../../sta/synth.ys.tmpl");

/// The Yosys binary: $IRSMITH_YOSYS, else `yosys` on PATH.
pub fn yosys_bin() -> String {
    std::env::var("IRSMITH_YOSYS").unwrap_or_else(|_| "yosys".to_string())
}

/// Cell names a Liberty text defines (`cell (name)` or `cell ("name")`).
pub fn liberty_cell_names(text: &str) -> BTreeSet<String> {
    let b = text.as_bytes();
    let mut names = BTreeSet::new();
    let mut i = 0;
    while let Some(k) = text[i..].find("cell") {
        let s = i + k;
        i = s + 4;
        let before_ok = s == 0 || matches!(b[s - 1], b' ' | b'\t' | b'\n' | b'\r' | b'{' | b';');
        let rest = text[i..].trim_start();
        if !before_ok || !rest.starts_with('(') {
            continue;
        }
        if let Some(close) = rest.find(')') {
            let name = rest[1..close].trim().trim_matches('"').trim();
            if !name.is_empty() && rest[close + 1..].trim_start().starts_with('{') {
                names.insert(name.to_string());
            }
        }
    }
    names
}

/// One instance of a mapped netlist.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    /// Pin name -> net name (or a constant `1'h0` / `1'h1`).
    pub pins: BTreeMap<String, String>,
}

/// A flat gate-level netlist as Yosys `write_verilog -noattr -noexpr` writes
/// it: scalar ports, instances with named pin connections, plain assigns.
#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub module: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub instances: Vec<Instance>,
    /// `assign lhs = rhs;` pairs.
    pub assigns: Vec<(String, String)>,
}

/// Split Verilog text into tokens, dropping comments; escaped identifiers
/// (`\name `) keep their backslash and end at whitespace.
fn tokens(text: &str) -> Vec<String> {
    let mut out = Vec::new();
    let c: Vec<char> = text.chars().collect();
    let mut i = 0;
    while i < c.len() {
        let ch = c[i];
        if ch.is_whitespace() {
            i += 1;
        } else if ch == '/' && c.get(i + 1) == Some(&'/') {
            while i < c.len() && c[i] != '\n' {
                i += 1;
            }
        } else if ch == '/' && c.get(i + 1) == Some(&'*') {
            i += 2;
            while i + 1 < c.len() && !(c[i] == '*' && c[i + 1] == '/') {
                i += 1;
            }
            i += 2;
        } else if ch == '\\' {
            let s = i;
            while i < c.len() && !c[i].is_whitespace() {
                i += 1;
            }
            out.push(c[s..i].iter().collect());
        } else if ch.is_alphanumeric() || ch == '_' || ch == '$' || ch == '\'' {
            let s = i;
            while i < c.len() && (c[i].is_alphanumeric() || c[i] == '_' || c[i] == '$' || c[i] == '\'') {
                i += 1;
            }
            out.push(c[s..i].iter().collect());
        } else {
            out.push(ch.to_string());
            i += 1;
        }
    }
    out
}

/// Parse the one module of a mapped netlist. `what` names the file.
pub fn parse_netlist(text: &str, what: &str) -> Result<Netlist, String> {
    let t = tokens(text);
    let err = |m: String| format!("mapped netlist {what}: {m}");
    let mut i = t.iter().position(|x| x == "module").ok_or_else(|| err("no module".into()))?;
    let module = t.get(i + 1).cloned().ok_or_else(|| err("module has no name".into()))?;
    i = t[i..].iter().position(|x| x == ";").map(|k| i + k + 1).ok_or_else(|| err("module header not closed".into()))?;
    let mut nl = Netlist { module, inputs: vec![], outputs: vec![], instances: vec![], assigns: vec![] };
    let mut ended = false;
    while i < t.len() {
        let kw = t[i].as_str();
        let stmt_end = t[i..].iter().position(|x| x == ";" || x == "endmodule").map(|k| i + k);
        match kw {
            "endmodule" => {
                ended = true;
                break;
            }
            "input" | "output" | "wire" => {
                let e = stmt_end.ok_or_else(|| err(format!("'{kw}' not closed")))?;
                let body = &t[i + 1..e];
                if body.iter().any(|x| x == "[") {
                    return Err(err(format!("bus declaration '{kw} {}' is not supported (scalar ports only)", body.join(" "))));
                }
                let names = body.iter().filter(|x| *x != ",").cloned();
                match kw {
                    "input" => nl.inputs.extend(names),
                    "output" => nl.outputs.extend(names),
                    _ => {}
                }
                i = e + 1;
            }
            "assign" => {
                let e = stmt_end.ok_or_else(|| err("assign not closed".into()))?;
                match &t[i + 1..e] {
                    [l, eq, r] if eq == "=" => nl.assigns.push((l.clone(), r.clone())),
                    other => return Err(err(format!("assign '{}' is not a plain net copy", other.join(" ")))),
                }
                i = e + 1;
            }
            _ => {
                // cell instance: CELL NAME ( .PIN(net), ... );
                let e = stmt_end.ok_or_else(|| err(format!("statement at '{kw}' not closed")))?;
                let s = &t[i..e];
                if s.len() < 4 || s[2] != "(" || s[s.len() - 1] != ")" {
                    return Err(err(format!("cannot parse statement '{}'", s.join(" "))));
                }
                let mut pins = BTreeMap::new();
                let mut k = 3;
                while k < s.len() - 1 {
                    match &s[k..] {
                        [dot, pin, open, net, close, ..] if dot == "." && open == "(" && close == ")" => {
                            if pins.insert(pin.clone(), net.clone()).is_some() {
                                return Err(err(format!("instance {} connects pin {pin} twice", s[1])));
                            }
                            k += 5;
                            if s[k] == "," {
                                k += 1;
                            }
                        }
                        _ => return Err(err(format!("instance {}: cannot parse connection at '{}'", s[1], s[k..].join(" ")))),
                    }
                }
                nl.instances.push(Instance { name: s[1].clone(), cell: s[0].clone(), pins });
                i = e + 1;
            }
        }
    }
    if !ended {
        return Err(err("no endmodule".into()));
    }
    Ok(nl)
}

fn plain_path(p: &Path, what: &str) -> Result<String, String> {
    let a = std::fs::canonicalize(p).map_err(|e| format!("cannot find {what} {}: {e}", p.display()))?;
    let s = a.display().to_string();
    if s.chars().any(|c| c.is_whitespace() || c == ';' || c == '"') {
        return Err(format!("{what} path '{s}' has a space, ';' or '\"', which a Yosys script cannot carry"));
    }
    Ok(s)
}

/// How abc maps the logic: by delay from the library's timing tables, or
/// by area, for a library with a cell that holds no timing group (a
/// variant whose every arc of a cell is left out), where abc has no delay
/// of that cell to weigh.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum AbcMap {
    Delay,
    Area,
}

impl AbcMap {
    /// The abc command of the script (sta/synth.ys.tmpl's {{ABC_MAP}}).
    fn command(self) -> &'static str {
        match self {
            AbcMap::Delay => "map",
            AbcMap::Area => "map -a",
        }
    }
}

/// Map `design` (top module `top`) onto the Liberty `lib` with Yosys in
/// `work`, abc by delay; return the path of the mapped netlist
/// (`work/mapped.v`) and the netlist as read from it, checked
/// (check_mapped).
pub fn map_design(lib: &Path, design: &Path, top: &str, work: &Path) -> Result<(PathBuf, Netlist), String> {
    let m = map_and_read(lib, design, top, work, AbcMap::Delay)?;
    check_mapped(&m.netlist, &m.lib_cells, &m.what)?;
    Ok((m.out, m.netlist))
}

/// A Yosys mapping read back once: the mapped netlist's path and the
/// netlist, the cells the library defines, and the run's name for errors.
struct Mapped {
    out: PathBuf,
    netlist: Netlist,
    lib_cells: BTreeSet<String>,
    what: String,
}

/// Run Yosys (map_design's work), judge its output, and read the mapped
/// netlist and the library's cell names, once for every check made on them.
fn map_and_read(lib: &Path, design: &Path, top: &str, work: &Path, abc: AbcMap) -> Result<Mapped, String> {
    map_and_read_with(&yosys_bin(), YOSYS_LIMIT, lib, design, top, work, abc)
}

/// map_and_read with the Yosys binary and its time limit given.
fn map_and_read_with(bin: &str, limit: Duration, lib: &Path, design: &Path, top: &str, work: &Path, abc: AbcMap) -> Result<Mapped, String> {
    std::fs::create_dir_all(work).map_err(|e| format!("cannot create {}: {e}", work.display()))?;
    let lib_s = plain_path(lib, "Liberty")?;
    let design_s = plain_path(design, "design")?;
    let work_abs = plain_path(work, "work folder")?;
    if top.is_empty() || !top.chars().all(|c| c.is_alphanumeric() || c == '_') {
        return Err(format!("top module name '{top}' is not a plain identifier"));
    }
    let out = Path::new(&work_abs).join("mapped.v");
    std::fs::remove_file(&out).ok();
    let script = SYNTH_TMPL
        .replace("{{DESIGN}}", &design_s)
        .replace("{{TOP}}", top)
        .replace("{{LIB}}", &lib_s)
        .replace("{{ABC_MAP}}", abc.command())
        .replace("{{OUT}}", &out.display().to_string());
    std::fs::write(Path::new(&work_abs).join("synth.ys"), &script).map_err(|e| format!("cannot write synth.ys in {work_abs}: {e}"))?;
    // abc keeps its files under TMPDIR and stalls when the path is long or
    // TERM is unset: give each run a short TMPDIR of its own.
    let tmp = abc_tmpdir()?;
    let run = run_tool(
        "Yosys",
        "IRSMITH_YOSYS",
        bin,
        &["-q", "-l", "yosys.log", "-s", "synth.ys"],
        &[("TMPDIR", tmp.display().to_string()), ("TERM", "xterm".to_string())],
        Path::new(&work_abs),
        &format!("{}/synth.ys (mapping {} onto {})", work_abs, design.display(), lib.display()),
        limit,
    );
    std::fs::remove_dir_all(&tmp).ok();
    let run = run?;
    let log = std::fs::read_to_string(Path::new(&work_abs).join("yosys.log")).unwrap_or_default();
    let what = format!("Yosys mapping {} onto {}", design.display(), lib.display());
    judge_yosys_output(&what, &log, &run.stdout, &run.stderr, run.status)?;
    let text = std::fs::read_to_string(&out).map_err(|e| format!("{what}: no mapped netlist {}: {e}", out.display()))?;
    let netlist = parse_netlist(&text, &out.display().to_string())?;
    let lib_text = std::fs::read_to_string(lib).map_err(|e| format!("cannot read Liberty {}: {e}", lib.display()))?;
    Ok(Mapped { out, netlist, lib_cells: liberty_cell_names(&lib_text), what })
}

/// ABC's TMPDIR: a folder of its own under the system's temporary folder
/// (crate::tool_run::temp_dir_unique, a short name unique to the process
/// and the call, made new, removed after the run).
fn abc_tmpdir() -> Result<PathBuf, String> {
    crate::tool_run::temp_dir_unique("ys")
}

/// Judge a Yosys run: exit status, ERROR lines and Yosys's own warnings.
/// ABC's chatter (lines starting `ABC:`) is not Yosys's verdict and is kept
/// out; a warning there that matters shows up as a bad netlist instead.
pub fn judge_yosys_output(what: &str, log: &str, stdout: &str, stderr: &str, status: Option<i32>) -> Result<(), String> {
    let flagged: Vec<&str> = log
        .lines()
        .chain(stdout.lines())
        .chain(stderr.lines())
        .filter(|l| !l.trim_start().starts_with("ABC:"))
        .filter(|l| l.contains("ERROR") || l.trim_start().starts_with("Warning:"))
        .collect();
    let mut problems = Vec::new();
    if status != Some(0) {
        problems.push(format!("exit status {}", status.map(|s| s.to_string()).unwrap_or_else(|| "none (killed)".into())));
    }
    if !flagged.is_empty() {
        let mut seen = BTreeSet::new();
        let uniq: Vec<&str> = flagged.into_iter().filter(|l| seen.insert(*l)).collect();
        problems.push(format!("{} ERROR/Warning line(s):\n    {}", uniq.len(), uniq.join("\n    ")));
    }
    if log.trim().is_empty() {
        problems.push("empty log".into());
    }
    if problems.is_empty() {
        Ok(())
    } else {
        Err(format!("{what}: {}", problems.join("; ")))
    }
}

/// A mapped netlist has instances, and only of cells the library defines.
pub fn check_mapped(nl: &Netlist, lib_cells: &BTreeSet<String>, what: &str) -> Result<(), String> {
    if nl.instances.is_empty() {
        return Err(format!("{what}: the mapped netlist of {} has no cell instance", nl.module));
    }
    let foreign: BTreeSet<String> = nl.instances.iter().filter(|i| !lib_cells.contains(&i.cell)).map(|i| i.cell.clone()).collect();
    if !foreign.is_empty() {
        return Err(format!(
            "{what}: mapped netlist uses cell(s) not in the library: {}",
            foreign.into_iter().collect::<Vec<_>>().join(", ")
        ));
    }
    Ok(())
}

/// Instances per cell of a mapped netlist.
pub fn cell_counts(nl: &Netlist) -> BTreeMap<String, usize> {
    let mut m = BTreeMap::new();
    for i in &nl.instances {
        *m.entry(i.cell.clone()).or_insert(0) += 1;
    }
    m
}

/// Every cell the library defines is used at least once in the mapped
/// netlist; the error names each unused cell. Returns the instance count of
/// each cell.
pub fn check_every_cell_used(nl: &Netlist, lib_cells: &BTreeSet<String>, what: &str) -> Result<BTreeMap<String, usize>, String> {
    let counts = cell_counts(nl);
    let unused: Vec<&str> = lib_cells.iter().filter(|c| !counts.contains_key(*c)).map(|c| c.as_str()).collect();
    if !unused.is_empty() {
        return Err(format!(
            "{what}: the mapped netlist of {} never uses {} of the library ({} used: {})",
            nl.module,
            unused.join(", "),
            if unused.len() == 1 { "this cell" } else { "these cells" },
            counts_text(&counts)
        ));
    }
    Ok(counts)
}

/// "inv_4 x6, nand2_1 x8".
pub fn counts_text(counts: &BTreeMap<String, usize>) -> String {
    if counts.is_empty() {
        return "none".into();
    }
    counts.iter().map(|(c, n)| format!("{c} x{n}")).collect::<Vec<_>>().join(", ")
}

/// map_design with abc's mapping `abc`, then check that the mapped
/// netlist uses every cell of `lib`; (mapped netlist, instances per cell).
pub fn map_every_cell(lib: &Path, design: &Path, top: &str, work: &Path, abc: AbcMap) -> Result<(PathBuf, BTreeMap<String, usize>), String> {
    let m = map_and_read(lib, design, top, work, abc)?;
    check_mapped(&m.netlist, &m.lib_cells, &m.what)?;
    let counts = check_every_cell_used(&m.netlist, &m.lib_cells, &m.what)?;
    Ok((m.out, counts))
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::check::sta::scratch_dir;
    use crate::check::sta::tests::{lock, scalar_lib, MINI_LIB};

    pub(crate) const MAPPED: &str = "/* Generated by Yosys */
module chain(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire _0_;
  nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  inv_4 _2_ (
    .A(_0_),
    .Y(y)
  );
endmodule
";

    #[test]
    fn reads_a_mapped_netlist() {
        let nl = parse_netlist(MAPPED, "inline").unwrap();
        assert_eq!(nl.module, "chain");
        assert_eq!(nl.inputs, vec!["a", "b"]);
        assert_eq!(nl.outputs, vec!["y"]);
        assert_eq!(nl.instances.len(), 2);
        assert_eq!(nl.instances[0].cell, "nand2_1");
        assert_eq!(nl.instances[0].pins["B"], "b");
        assert_eq!(nl.instances[1].pins["Y"], "y");
    }

    #[test]
    fn garbled_netlists_fail() {
        assert!(parse_netlist(&MAPPED.replace("endmodule", ""), "x").unwrap_err().contains("endmodule"));
        assert!(parse_netlist(&MAPPED.replace(".B(b),", ".B b,"), "x").is_err());
        assert!(parse_netlist(&MAPPED.replace("input a;", "input [1:0] a;"), "x").unwrap_err().contains("bus"));
        assert!(parse_netlist("", "x").is_err());
        let nl = parse_netlist(&MAPPED.replace("  wire _0_;", "  assign y = a;"), "x").unwrap();
        assert_eq!(nl.assigns, vec![("y".to_string(), "a".to_string())]);
        assert!(parse_netlist(&MAPPED.replace("  wire _0_;", "  assign y = a & b;"), "x").is_err());
    }

    #[test]
    fn finds_liberty_cell_names() {
        let t = "library (l) {\n cell (\"inv_4\") {\n cell_footprint : \"x\";\n cell_rise (t) {}\n }\n cell(nand2_1){ }\n}";
        let n = liberty_cell_names(t);
        assert_eq!(n.into_iter().collect::<Vec<_>>(), vec!["inv_4".to_string(), "nand2_1".to_string()]);
        assert_eq!(liberty_cell_names(MINI_LIB).into_iter().collect::<Vec<_>>(), vec!["inv".to_string()]);
    }

    #[test]
    fn foreign_or_no_cells_fail() {
        let nl = parse_netlist(MAPPED, "x").unwrap();
        let lib: BTreeSet<String> = ["inv_4", "nand2_1"].iter().map(|s| s.to_string()).collect();
        check_mapped(&nl, &lib, "t").unwrap();
        let only_inv: BTreeSet<String> = ["inv_4"].iter().map(|s| s.to_string()).collect();
        assert!(check_mapped(&nl, &only_inv, "t").unwrap_err().contains("nand2_1"));
        let empty = Netlist { instances: vec![], ..nl };
        assert!(check_mapped(&empty, &lib, "t").unwrap_err().contains("no cell instance"));
    }

    fn set(names: &[&str]) -> BTreeSet<String> {
        names.iter().map(|s| s.to_string()).collect()
    }

    /// Every cell of the library used: pass with the counts. One cell of
    /// the library unused while the others are used: fail naming it alone;
    /// two unused: both named.
    #[test]
    fn an_unused_library_cell_fails_naming_it() {
        let nl = parse_netlist(&MAPPED.replace("  inv_4 _2_ (", "  nand2_1 _3_ (\n    .A(a),\n    .B(b),\n    .Y(_1_)\n  );\n  inv_4 _2_ ("), "x").unwrap();
        let counts = check_every_cell_used(&nl, &set(&["inv_4", "nand2_1"]), "t").unwrap();
        assert_eq!(counts.into_iter().collect::<Vec<_>>(), vec![("inv_4".to_string(), 1), ("nand2_1".to_string(), 2)]);
        let e = check_every_cell_used(&nl, &set(&["inv_4", "nand2_1", "xnor2_1"]), "t").unwrap_err();
        assert!(e.contains("never uses xnor2_1 of the library") && e.contains("inv_4 x1, nand2_1 x2"), "{e}");
        assert!(!e.contains("o21ai_1"), "{e}");
        let e = check_every_cell_used(&nl, &set(&["inv_4", "nand2_1", "o21ai_1", "xnor2_1"]), "t").unwrap_err();
        assert!(e.contains("never uses o21ai_1, xnor2_1 of the library"), "{e}");
        assert_eq!(counts_text(&BTreeMap::new()), "none");
    }

    /// The scalar six-cell library with one more cell, nand2_spare, marked
    /// dont_use so that abc cannot use it.
    fn lib_with_spare_cell() -> String {
        let lib = scalar_lib();
        let end = lib.rfind('}').unwrap();
        let spare = "  cell (nand2_spare) {\n    area : 3.7536;\n    dont_use : true;\n    pin (A) { direction : input; capacitance : 0.0024; }\n    pin (B) { direction : input; capacitance : 0.0024; }\n    pin (Y) { direction : output; function : \"(!A) | (!B)\";\n      timing () { related_pin : \"A\"; timing_sense : negative_unate;\n        cell_rise (scalar) { values (\"0.01\"); }\n        cell_fall (scalar) { values (\"0.01\"); }\n        rise_transition (scalar) { values (\"0.04\"); }\n        fall_transition (scalar) { values (\"0.03\"); } }\n      timing () { related_pin : \"B\"; timing_sense : negative_unate;\n        cell_rise (scalar) { values (\"0.01\"); }\n        cell_fall (scalar) { values (\"0.01\"); }\n        rise_transition (scalar) { values (\"0.04\"); }\n        fall_transition (scalar) { values (\"0.03\"); } }\n    }\n  }\n";
        format!("{}{spare}{}", &lib[..end], &lib[end..])
    }

    /// The sign-off design maps onto every cell of the scalar library, the
    /// latch included (counts recorded in tests/cases/signoff.v); with one
    /// extra cell the design cannot use, the same mapping fails naming that
    /// cell.
    #[test]
    fn the_signoff_design_uses_every_cell_and_a_spare_cell_fails() {
        let _g = lock();
        let design = Path::new(env!("CARGO_MANIFEST_DIR")).join(crate::check::path::PATH_DESIGN);
        let d = scratch_dir("t-ys-every").unwrap();
        std::fs::write(d.join("all.lib"), scalar_lib()).unwrap();
        let (_, counts) = map_every_cell(&d.join("all.lib"), &design, crate::check::path::PATH_TOP, &d.join("w5"), AbcMap::Delay).unwrap();
        assert_eq!(counts.keys().map(|s| s.as_str()).collect::<Vec<_>>(), vec!["dlxtp_1", "inv_4", "mux2i_1", "nand2_1", "nand3_1", "o21ai_1", "xnor2_1"]);
        assert_eq!(counts["dlxtp_1"], 1, "the design's one latch, mapped by dfflibmap");
        std::fs::write(d.join("spare.lib"), lib_with_spare_cell()).unwrap();
        let e = map_every_cell(&d.join("spare.lib"), &design, crate::check::path::PATH_TOP, &d.join("w6"), AbcMap::Delay).unwrap_err();
        assert!(e.contains("never uses nand2_spare of the library") && e.contains("spare.lib"), "{e}");
        for c in ["dlxtp_1", "inv_4", "mux2i_1", "nand2_1", "nand3_1", "o21ai_1", "xnor2_1"] {
            assert!(!e.contains(&format!("{c},")) && !e.contains(&format!("uses {c} ")), "only the spare cell is named as unused: {e}");
        }
        std::fs::remove_dir_all(d).ok();
    }

    /// The latch of the sign-off design: dfflibmap maps Yosys's latch onto
    /// the library's latch cell, abc leaves it as it is (its data from the
    /// flag y, its enable the port g, its output into m's logic), and no
    /// Yosys warning is given.
    #[test]
    fn the_signoff_latch_maps_onto_the_latch_cell() {
        let _g = lock();
        let design = Path::new(env!("CARGO_MANIFEST_DIR")).join(crate::check::path::PATH_DESIGN);
        let d = scratch_dir("t-ys-latch").unwrap();
        std::fs::write(d.join("all.lib"), scalar_lib()).unwrap();
        let (_, nl) = map_design(&d.join("all.lib"), &design, crate::check::path::PATH_TOP, &d.join("w")).unwrap();
        let latches: Vec<&Instance> = nl.instances.iter().filter(|i| i.cell == "dlxtp_1").collect();
        assert_eq!(latches.len(), 1, "{:?}", nl.instances);
        let l = latches[0];
        assert_eq!(l.pins.keys().map(|s| s.as_str()).collect::<Vec<_>>(), vec!["D", "GATE", "Q"]);
        assert_eq!(l.pins["GATE"], "g");
        let drives_y = nl.instances.iter().any(|i| i.pins.values().any(|n| n == &l.pins["D"]) && i.cell != "dlxtp_1") || nl.assigns.iter().any(|(a, b)| (a == "y" && b == &l.pins["D"]) || (b == "y" && a == &l.pins["D"]));
        assert!(l.pins["D"] == "y" || drives_y, "the latch takes the flag y: {:?}", l);
        assert!(nl.instances.iter().any(|i| i.cell != "dlxtp_1" && i.pins.values().any(|n| n == &l.pins["Q"])), "the latch output feeds m's logic");
        std::fs::remove_dir_all(d).ok();
    }

    /// The sign-off design's m = !(s ? m1 : q) is a mux2i_1 where the
    /// library has one: a scalar mux2i_1 (written here, as the cell set of
    /// this test may not have it) joins the scalar library, and the design
    /// still uses every cell, mux2i_1 once.
    #[test]
    fn the_signoff_design_uses_a_mux2i_cell_where_the_library_has_one() {
        let _g = lock();
        let design = Path::new(env!("CARGO_MANIFEST_DIR")).join(crate::check::path::PATH_DESIGN);
        let d = scratch_dir("t-ys-mux").unwrap();
        // The scalar library holds mux2i_1 (as the cell set does): the
        // design's `m = !(s ? m1 : q)` maps onto one.
        std::fs::write(d.join("mux.lib"), scalar_lib()).unwrap();
        let (_, counts) = map_every_cell(&d.join("mux.lib"), &design, crate::check::path::PATH_TOP, &d.join("w"), AbcMap::Delay).unwrap();
        assert_eq!(counts.get("mux2i_1"), Some(&1), "{}", counts_text(&counts));
        std::fs::remove_dir_all(d).ok();
    }

    #[test]
    fn yosys_judge_flags_errors_and_warnings_not_abc_chatter() {
        let log = "1. Executing\nABC: Warning: The network is combinational\n";
        judge_yosys_output("t", log, "", "", Some(0)).unwrap();
        assert!(judge_yosys_output("t", log, "", "", Some(1)).is_err());
        assert!(judge_yosys_output("t", &format!("{log}Warning: Replacing memory\n"), "", "", Some(0)).is_err());
        assert!(judge_yosys_output("t", log, "", "ERROR: Can't open input file\n", Some(0)).is_err());
        assert!(judge_yosys_output("t", "", "", "", Some(0)).is_err());
    }

    const NAND_DESIGN: &str = "module top (a, b, y);\n input a, b;\n output y;\n assign y = ~(a & b);\nendmodule\n";

    fn setup(tag: &str, design: &str) -> PathBuf {
        let d = scratch_dir(tag).unwrap();
        std::fs::write(d.join("cells.lib"), scalar_lib()).unwrap();
        std::fs::write(d.join("top.v"), design).unwrap();
        d
    }

    #[test]
    fn maps_a_tiny_design_with_yosys() {
        let _g = lock();
        let d = setup("t-ys", NAND_DESIGN);
        let (out, nl) = map_design(&d.join("cells.lib"), &d.join("top.v"), "top", &d.join("work")).unwrap();
        assert_eq!(nl, parse_netlist(&std::fs::read_to_string(&out).unwrap(), &out.display().to_string()).unwrap(), "the netlist returned is the one written");
        assert_eq!(nl.instances.len(), 1);
        assert_eq!(nl.instances[0].cell, "nand2_1");
    }

    #[test]
    fn a_cell_the_library_lacks_fails() {
        let _g = lock();
        // A flip-flop: the library has none (it has the latch, or no
        // sequential cell at all); dfflibmap stops with an ERROR naming
        // Yosys's flip-flop.
        let d = setup("t-ys-ff", "module top (clk, a, y);\n input clk, a;\n output reg y;\n always @(posedge clk) y <= ~a;\nendmodule\n");
        let e = map_design(&d.join("cells.lib"), &d.join("top.v"), "top", &d.join("work")).unwrap_err();
        assert!(e.contains("ERROR") && e.contains("$_DFF_P_"), "{e}");
        let comb: Vec<&crate::cells::CellDef> = ["inv_4", "nand2_1", "nand3_1", "o21ai_1", "xnor2_1"].iter().map(|c| crate::cells::find(c).unwrap()).collect();
        std::fs::write(d.join("comb.lib"), crate::check::sta::tests::scalar_lib_of(&comb, 1.0)).unwrap();
        let e = map_design(&d.join("comb.lib"), &d.join("top.v"), "top", &d.join("work-comb")).unwrap_err();
        assert!(e.contains("ERROR") && e.contains("$_DFF_P_"), "{e}");
    }

    #[test]
    fn an_empty_design_fails() {
        let _g = lock();
        let d = setup("t-ys-empty", "module top (a, y);\n input a;\n output y;\n assign y = a;\nendmodule\n");
        let e = map_design(&d.join("cells.lib"), &d.join("top.v"), "top", &d.join("work")).unwrap_err();
        assert!(e.contains("no cell instance"), "{e}");
    }

    #[test]
    fn a_garbled_library_fails() {
        let _g = lock();
        let d = setup("t-ys-badlib", NAND_DESIGN);
        let lib = scalar_lib();
        std::fs::write(d.join("cells.lib"), &lib[..lib.len() / 2]).unwrap();
        assert!(map_design(&d.join("cells.lib"), &d.join("top.v"), "top", &d.join("work")).is_err());
    }

    #[test]
    fn garbled_design_fails() {
        let _g = lock();
        let d = setup("t-ys-bad", "module top (a, y);\n input a\n output y;\n assign y = ~a;\n");
        let e = map_design(&d.join("cells.lib"), &d.join("top.v"), "top", &d.join("work")).unwrap_err();
        assert!(e.contains("ERROR"), "{e}");
    }

    #[test]
    fn missing_yosys_binary_is_a_clear_error() {
        let _g = crate::check::sta::tests::lock_env();
        let d = setup("t-ys-nobin", NAND_DESIGN);
        std::env::set_var("IRSMITH_YOSYS", "/nonexistent/irsmith-no-yosys");
        let r = map_design(&d.join("cells.lib"), &d.join("top.v"), "top", &d.join("work"));
        std::env::remove_var("IRSMITH_YOSYS");
        let e = r.unwrap_err();
        assert!(e.contains("cannot run Yosys") && e.contains("IRSMITH_YOSYS"), "{e}");
    }

    #[test]
    fn a_yosys_run_past_its_time_limit_fails_naming_the_script_and_the_limit() {
        let (d, bin) = crate::tool_run::tests::stand_in("t-ys-hang", "echo 'stand-in yosys' >&2; sleep 30");
        let lib = d.join("cells.lib");
        std::fs::write(&lib, scalar_lib()).unwrap();
        let design = d.join("chain.v");
        std::fs::write(&design, "module chain(a, y); input a; output y; assign y = ~a; endmodule\n").unwrap();
        let t = std::time::Instant::now();
        let e = map_and_read_with(bin.to_str().unwrap(), Duration::from_millis(400), &lib, &design, "chain", &d.join("w"), AbcMap::Delay).err().unwrap();
        assert!(t.elapsed() < Duration::from_secs(5), "{:?}", t.elapsed());
        assert!(e.contains("synth.ys") && e.contains("chain.v") && e.contains("time limit of 0.400 s") && e.contains("exit status: none") && e.contains("stand-in yosys"), "{e}");
        // Just inside: a stand-in that writes a log and a mapped netlist in
        // 0.3 s passes a 1.5 s limit, and fails a 0.15 s one.
        let body = format!("sleep 0.3; echo 'End of script.' > yosys.log; cat > mapped.v <<'EOF'\n{MAPPED}EOF");
        let (d2, ok) = crate::tool_run::tests::stand_in("t-ys-inside", &body);
        let m = map_and_read_with(ok.to_str().unwrap(), Duration::from_millis(1500), &lib, &design, "chain", &d2.join("w"), AbcMap::Delay).map_err(|e| e.to_string()).unwrap();
        assert!(!m.netlist.instances.is_empty());
        assert!(map_and_read_with(ok.to_str().unwrap(), Duration::from_millis(150), &lib, &design, "chain", &d2.join("w"), AbcMap::Delay).err().unwrap().contains("time limit"));
        // Garbled output inside the limit: no mapped netlist, a failure.
        let (d3, bad) = crate::tool_run::tests::stand_in("t-ys-garbled", "echo 'End of script.' > yosys.log");
        assert!(map_and_read_with(bad.to_str().unwrap(), Duration::from_secs(5), &lib, &design, "chain", &d3.join("w"), AbcMap::Delay).err().unwrap().contains("no mapped netlist"));
        for x in [d, d2, d3] {
            std::fs::remove_dir_all(x).ok();
        }
    }
}
