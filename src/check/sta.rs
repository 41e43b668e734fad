//! OpenSTA gates: a Liberty file reads with no Warning or Error, a mapped
//! netlist links and times with none, and path arrivals for the timed-path
//! check. The Tcl scripts live in sta/ and are built into the binary; each run
//! writes them into its own scratch folder.
//!
//! A run passes only if the binary starts, exits 0, prints no line with
//! "Warning" or "Error", and prints the completion marker that each script
//! writes as its last act, so a crash or a silent early exit is never a pass.
use crate::tool_run::STA_LIMIT;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Duration;

const READ_LIBERTY_TCL: &str = include_str!("../../sta/read_liberty.tcl");
const LOAD_DESIGN_TCL: &str = include_str!("../../sta/load_design.tcl");
const TIME_DESIGN_TCL: &str = include_str!("../../sta/time_design.tcl");
const LINK_DESIGN_TCL: &str = include_str!("../../sta/link_design.tcl");
const PATH_ARRIVAL_TCL: &str = include_str!("../../sta/path_arrival.tcl");

/// Printed by every script as its last line.
pub const DONE_MARKER: &str = "IRSMITH_STA_DONE";

/// The OpenSTA binary: $IRSMITH_STA, else `sta` on PATH.
pub fn sta_bin() -> String {
    std::env::var("IRSMITH_STA").unwrap_or_else(|_| "sta".to_string())
}

pub(crate) use crate::tool_run::ToolRun;
use crate::tool_run::{limit_text, run_limited, tail, RunError};

/// Run `bin args` in `dir` with extra environment under the time limit
/// `limit` (crate::tool_run: both pipes read while it runs, its process
/// group killed past the limit). `tool` and `env_var` name the tool and its
/// override, `script` the script it runs, in messages: a run past its
/// limit is an error naming the script, the limit, the exit status and the
/// tail of stderr, never a result.
#[allow(clippy::too_many_arguments)]
pub(crate) fn run_tool(
    tool: &str,
    env_var: &str,
    bin: &str,
    args: &[&str],
    envs: &[(&str, String)],
    dir: &Path,
    script: &str,
    limit: Duration,
) -> Result<ToolRun, String> {
    let mut cmd = Command::new(bin);
    cmd.args(args).current_dir(dir);
    for (k, v) in envs {
        cmd.env(k, v);
    }
    run_limited(&mut cmd, limit).map_err(|e| match e {
        RunError::Start(e) => format!("cannot run {tool} ('{bin}'): {e}; install {tool} or set {env_var} to its binary"),
        RunError::Wait(e) => format!("waiting for {tool} ('{bin}') running {script} in {} failed: {e}", dir.display()),
        RunError::TimedOut { limit, stderr, .. } => format!(
            "{tool} ('{bin}') running {script} in {} did not finish within its time limit of {} and was killed\n  exit status: none (killed at the limit)\n  stderr tail:\n{}",
            dir.display(),
            limit_text(limit),
            indent_tail(&stderr)
        ),
    })
}

/// The last lines of a tool's stderr, indented, as the time-out messages
/// give them.
fn indent_tail(stderr: &str) -> String {
    let t = tail(stderr, 15);
    if t.trim().is_empty() {
        return "    (empty)".into();
    }
    t.lines().map(|l| format!("    {l}")).collect::<Vec<_>>().join("\n")
}

/// A fresh folder under the system's temporary folder, for runs that get
/// no work folder (crate::tool_run::temp_dir_unique).
pub(crate) fn scratch_dir(tag: &str) -> Result<PathBuf, String> {
    crate::tool_run::temp_dir_unique(tag)
}

/// Judge one OpenSTA run: exit status, Warning/Error lines, marker.
/// `what` names the input for messages.
pub fn judge_sta_output(what: &str, stdout: &str, stderr: &str, status: Option<i32>) -> Result<(), String> {
    let flagged: Vec<&str> = stdout.lines().chain(stderr.lines()).filter(|l| l.contains("Warning") || l.contains("Error")).collect();
    let mut problems = Vec::new();
    if status != Some(0) {
        problems.push(format!("exit status {}", status.map(|s| s.to_string()).unwrap_or_else(|| "none (killed)".into())));
    }
    if !flagged.is_empty() {
        problems.push(format!("{} Warning/Error line(s):\n    {}", flagged.len(), flagged.join("\n    ")));
    }
    if !stdout.lines().any(|l| l.trim() == DONE_MARKER) {
        problems.push(format!("no completion marker {DONE_MARKER} (the script stopped early)"));
    }
    if problems.is_empty() {
        Ok(())
    } else {
        Err(format!("OpenSTA on {what}: {}", problems.join("; ")))
    }
}

/// Write the scripts into `dir` and run `script` there with `envs`, under
/// OpenSTA's time limit (crate::tool_run::STA_LIMIT).
fn run_sta_script(what: &str, script: &str, envs: &[(&str, String)], dir: &Path) -> Result<String, String> {
    run_sta_script_with(&sta_bin(), STA_LIMIT, what, script, envs, dir)
}

/// run_sta_script with the binary and the time limit given.
fn run_sta_script_with(bin: &str, limit: Duration, what: &str, script: &str, envs: &[(&str, String)], dir: &Path) -> Result<String, String> {
    for (name, text) in [
        ("read_liberty.tcl", READ_LIBERTY_TCL),
        ("load_design.tcl", LOAD_DESIGN_TCL),
        ("time_design.tcl", TIME_DESIGN_TCL),
        ("link_design.tcl", LINK_DESIGN_TCL),
        ("path_arrival.tcl", PATH_ARRIVAL_TCL),
    ] {
        std::fs::write(dir.join(name), text).map_err(|e| format!("cannot write {}: {e}", dir.join(name).display()))?;
    }
    let script_path = dir.join(script).display().to_string();
    let run = run_tool("OpenSTA", "IRSMITH_STA", bin, &["-no_init", "-no_splash", "-exit", &script_path], envs, dir, &format!("{script} on {what}"), limit)?;
    std::fs::write(dir.join("sta.log"), format!("{}\n--- stderr ---\n{}", run.stdout, run.stderr)).ok();
    judge_sta_output(what, &run.stdout, &run.stderr, run.status)?;
    Ok(run.stdout)
}

fn abs(p: &Path) -> Result<String, String> {
    let a = std::fs::canonicalize(p).map_err(|e| format!("cannot find {}: {e}", p.display()))?;
    Ok(a.display().to_string())
}

/// OpenSTA reads `lib` with no Warning or Error.
pub fn sta_reads_clean(lib: &Path) -> Result<(), String> {
    let lib_abs = abs(lib)?;
    let dir = scratch_dir("sta-read")?;
    let r = run_sta_script(&format!("Liberty {}", lib.display()), "read_liberty.tcl", &[("IRSMITH_LIB", lib_abs)], &dir);
    std::fs::remove_dir_all(&dir).ok();
    r.map(|_| ())
}

/// Rise or fall, of a signal or of the edge that starts a path.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn flip(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// One pin of an OpenSTA path report.
#[derive(Clone, Debug, PartialEq)]
pub struct ReportPoint {
    /// `port` or `instance/PIN`.
    pub pin: String,
    /// Cell name, or `in`/`out` for ports.
    pub cell: String,
    pub edge: Edge,
    pub time_ns: f64,
}

/// The data-arrival part of one `report_checks -format full` path.
#[derive(Clone, Debug, PartialEq)]
pub struct PathReport {
    pub startpoint: String,
    pub endpoint: String,
    pub points: Vec<ReportPoint>,
    pub arrival_ns: f64,
}

impl PathReport {
    /// Delay from the input port `port` to the end of the path (ns): the
    /// arrival less the port's own arrival (the SDC input delay).
    pub fn delay_from(&self, port: &str) -> Result<f64, String> {
        let p =
            self.points.iter().find(|p| p.pin == port && p.cell == "in").ok_or_else(|| format!("path report has no input port {port}"))?;
        Ok(self.arrival_ns - p.time_ns)
    }

    /// Instance names along the path, in order (each instance once).
    pub fn instances(&self) -> Vec<String> {
        let mut v: Vec<String> = Vec::new();
        for p in &self.points {
            if let Some((inst, _)) = p.pin.rsplit_once('/') {
                if v.last().map(|l| l != inst).unwrap_or(true) {
                    v.push(inst.to_string());
                }
            }
        }
        v
    }
}

fn is_num(t: &str) -> bool {
    t.parse::<f64>().map(|v| v.is_finite()).unwrap_or(false)
}

/// Parse one path of `report_checks -format full` (any -fields). Every line
/// of the arrival part must be understood; "No paths found.", a missing
/// header, point or arrival line is an error naming the line.
pub fn parse_path_report(text: &str) -> Result<PathReport, String> {
    if text.lines().any(|l| l.trim() == "No paths found.") {
        return Err("OpenSTA found no path (\"No paths found.\")".into());
    }
    let lines: Vec<&str> = text.lines().collect();
    let field = |key: &str| -> Result<String, String> {
        let l = lines.iter().find_map(|l| l.trim().strip_prefix(key)).ok_or_else(|| format!("path report has no '{key}' line"))?;
        l.split_whitespace().next().map(str::to_string).ok_or_else(|| format!("path report: empty '{key}' line"))
    };
    let startpoint = field("Startpoint:")?;
    let endpoint = field("Endpoint:")?;
    let head = lines
        .iter()
        .position(|l| l.contains("Time") && l.trim_end().ends_with("Description"))
        .ok_or("path report has no column header (Time ... Description)")?;
    if !lines.get(head + 1).map(|l| !l.trim().is_empty() && l.trim().chars().all(|c| c == '-')).unwrap_or(false) {
        return Err(format!("path report line {}: expected a dashed rule under the column header", head + 2));
    }
    let mut points = Vec::new();
    let mut arrival = None;
    for (k, raw) in lines.iter().enumerate().skip(head + 2) {
        let n = k + 1;
        let l = raw.trim();
        let bad = || format!("path report line {n}: cannot parse '{l}'");
        let toks: Vec<&str> = l.split_whitespace().collect();
        let nums = toks.iter().take_while(|t| is_num(t)).count();
        let rest = &toks[nums..];
        if rest == ["data", "arrival", "time"] {
            if nums != 1 {
                return Err(bad());
            }
            arrival = Some(toks[0].parse::<f64>().unwrap());
            break;
        }
        if nums == 0 {
            return Err(bad());
        }
        let time: f64 = toks[nums - 1].parse().unwrap();
        match rest {
            ["clock", ..] => {}
            // A path that starts at a latch: the time its data arrived
            // while the latch was open, before its D pin.
            ["time", "given", "to", "startpoint"] => {}
            [e, "input", "external", "delay"] if *e == "^" || *e == "v" => {}
            [e, pin, cell] if (*e == "^" || *e == "v") && cell.starts_with('(') && cell.ends_with(')') && cell.len() > 2 => {
                points.push(ReportPoint {
                    pin: pin.to_string(),
                    cell: cell[1..cell.len() - 1].to_string(),
                    edge: if *e == "^" { Edge::Rise } else { Edge::Fall },
                    time_ns: time,
                });
            }
            _ => return Err(bad()),
        }
    }
    let arrival_ns = arrival.ok_or("path report has no 'data arrival time' line")?;
    let last = points.last().ok_or("path report has no pin on its path")?;
    // A path that ends at a latch names the latch instance as its endpoint
    // ("Endpoint: lat (positive level-sensitive latch clocked by ...)") and
    // ends at one of its pins.
    let at_latch = lines.iter().any(|l| l.trim().strip_prefix("Endpoint:").is_some_and(|e| e.contains("level-sensitive latch")))
        && last.pin.strip_prefix(&endpoint).is_some_and(|p| p.starts_with('/'));
    if last.pin != endpoint && !at_latch {
        return Err(format!("path report ends at {} but its endpoint is {endpoint}", last.pin));
    }
    if (last.time_ns - arrival_ns).abs() > 1e-6 {
        return Err(format!("path report: arrival {arrival_ns} differs from the endpoint's time {}", last.time_ns));
    }
    Ok(PathReport { startpoint, endpoint, points, arrival_ns })
}

/// The text between `IRSMITH_REPORT tag` and the next `IRSMITH_REPORT_END`.
fn report_block<'a>(out: &'a str, tag: &str) -> Result<&'a str, String> {
    let open = format!("IRSMITH_REPORT {tag}\n");
    let s = out.find(&open).ok_or_else(|| format!("OpenSTA output has no '{tag}' report"))? + open.len();
    let e = out[s..].find("IRSMITH_REPORT_END").ok_or_else(|| format!("OpenSTA output: '{tag}' report is not closed"))?;
    Ok(&out[s..s + e])
}

/// The scripts fix the report units at ns and pF; check OpenSTA says so.
fn check_units(out: &str) -> Result<(), String> {
    let s = out.find("IRSMITH_UNITS_BEGIN").ok_or("OpenSTA output has no unit report")?;
    let e = out[s..].find("IRSMITH_UNITS_END").ok_or("OpenSTA unit report is not closed")?;
    let block = &out[s..s + e];
    for want in [["time", "1ns"], ["capacitance", "1pF"]] {
        if !block.lines().any(|l| l.split_whitespace().collect::<Vec<_>>() == want) {
            return Err(format!("OpenSTA units are not '{} {}':\n{block}", want[0], want[1]));
        }
    }
    Ok(())
}

/// What `sta_times_clean` found: the worst max path and the full output.
#[derive(Clone, Debug)]
pub struct StaReport {
    pub worst: PathReport,
    pub text: String,
}

fn design_env(lib: &Path, netlist: &Path, top: &str, sdc: &Path) -> Result<Vec<(&'static str, String)>, String> {
    Ok(vec![("IRSMITH_LIB", abs(lib)?), ("IRSMITH_NETLIST", abs(netlist)?), ("IRSMITH_TOP", top.to_string()), ("IRSMITH_SDC", abs(sdc)?)])
}

/// OpenSTA links `netlist` (top `top`) against `lib`, reads `sdc`, passes
/// check_setup and reports the worst path, all with no Warning or Error.
pub fn sta_times_clean(lib: &Path, netlist: &Path, top: &str, sdc: &Path) -> Result<StaReport, String> {
    let envs = design_env(lib, netlist, top, sdc)?;
    let dir = scratch_dir("sta-time")?;
    let what = format!("netlist {} with {} and {}", netlist.display(), lib.display(), sdc.display());
    let r = run_sta_script(&what, "time_design.tcl", &envs, &dir);
    std::fs::remove_dir_all(&dir).ok();
    let text = r?;
    check_units(&text)?;
    let worst = parse_path_report(report_block(&text, "worst")?).map_err(|e| format!("{what}: {e}"))?;
    Ok(StaReport { worst, text })
}

/// OpenSTA links `netlist` (top `top`) against `lib` and reads `sdc` with
/// no Warning or Error, and times nothing: for a library with a cell that
/// holds no timing group (see tool_gates::cells_without_timing).
pub fn sta_links_clean(lib: &Path, netlist: &Path, top: &str, sdc: &Path) -> Result<(), String> {
    let envs = design_env(lib, netlist, top, sdc)?;
    let dir = scratch_dir("sta-link")?;
    let what = format!("netlist {} with {} and {}", netlist.display(), lib.display(), sdc.display());
    let r = run_sta_script(&what, "link_design.tcl", &envs, &dir);
    std::fs::remove_dir_all(&dir).ok();
    check_units(&r?)
}

/// Rise and fall path reports from port `from` to port `to`, with the side
/// inputs held at `cases` by set_case_analysis. Runs in `work`.
#[allow(clippy::too_many_arguments)]
pub fn path_arrivals(
    lib: &Path,
    netlist: &Path,
    top: &str,
    sdc: &Path,
    from: &str,
    to: &str,
    cases: &[(String, bool)],
    work: &Path,
) -> Result<(PathReport, PathReport), String> {
    let mut envs = design_env(lib, netlist, top, sdc)?;
    envs.push(("IRSMITH_FROM", from.to_string()));
    envs.push(("IRSMITH_TO", to.to_string()));
    let cases_s: Vec<String> = cases.iter().map(|(p, v)| format!("{p} {}", *v as u8)).collect();
    envs.push(("IRSMITH_CASES", cases_s.join(" ")));
    std::fs::create_dir_all(work).map_err(|e| format!("cannot create {}: {e}", work.display()))?;
    let what = format!("path {from} -> {to} of {}", netlist.display());
    let text = run_sta_script(&what, "path_arrival.tcl", &envs, work)?;
    check_units(&text)?;
    let rise = parse_path_report(report_block(&text, "rise")?).map_err(|e| format!("{what}, {from} rising: {e}"))?;
    let fall = parse_path_report(report_block(&text, "fall")?).map_err(|e| format!("{what}, {from} falling: {e}"))?;
    Ok((rise, fall))
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use std::sync::RwLock;

    /// Tests that set IRSMITH_STA / IRSMITH_YOSYS hold this lock alone
    /// (lock_env), and tests that run the tools hold it shared (lock), so no
    /// test sees another's override while the tool runs go on side by side
    /// (one exclusive lock made every other tool test wait out the timed
    /// path's few minutes).
    pub(crate) static TOOL_ENV: RwLock<()> = RwLock::new(());

    pub(crate) fn lock() -> std::sync::RwLockReadGuard<'static, ()> {
        TOOL_ENV.read().unwrap_or_else(|e| e.into_inner())
    }

    pub(crate) fn lock_env() -> std::sync::RwLockWriteGuard<'static, ()> {
        TOOL_ENV.write().unwrap_or_else(|e| e.into_inner())
    }

    /// A minimal clean library: one inverter with scalar tables.
    pub(crate) const MINI_LIB: &str = r#"library (mini) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.8;
  cell (inv) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.02"); }
        cell_fall (scalar) { values ("0.01"); }
        rise_transition (scalar) { values ("0.03"); }
        fall_transition (scalar) { values ("0.02"); }
      }
    }
  }
}
"#;

    /// Scalar-table Liberty of the six cells of the cell set, written by
    /// the test in the layout the project's writer uses (one timing group
    /// per sensitising vector, each with its `when`, `sdf_cond` and sense,
    /// from cells::CellDef::arcs) and with the kit LEF footprints as areas:
    /// enough for Yosys and OpenSTA to run the whole flow. Its delays are not
    /// ours; the path test scales them (scalar_lib_scaled) to put the STA
    /// delay a chosen distance from the measured spice delay.
    pub(crate) fn scalar_lib() -> String {
        scalar_lib_scaled(1.0)
    }

    /// The scalar delay (ns) of each cell's output rise in scalar_lib, for
    /// the first arc of a pin; its fall is 0.8 times the rise. Each further
    /// arc of the same pin (another side vector) is SCALAR_STEP slower and a
    /// positive arc SCALAR_POSITIVE_EXTRA slower still, so every timing group
    /// of a pin has its own delay and a tool that takes another arc of the
    /// pin than the sensitised one shows in the path delay.
    pub(crate) const SCALAR_DELAY: [(&str, f64); 7] = [("dlxtp_1", 0.17), ("inv_4", 0.03), ("mux2i_1", 0.07), ("nand2_1", 0.05), ("nand3_1", 0.07), ("o21ai_1", 0.06), ("xnor2_1", 0.08)];
    pub(crate) const SCALAR_STEP: f64 = 0.004;
    pub(crate) const SCALAR_POSITIVE_EXTRA: f64 = 0.02;
    /// Kit LEF footprints (um^2), the areas the writer gives the cells.
    pub(crate) const SCALAR_AREA: [(&str, f64); 7] = [("dlxtp_1", 15.0144), ("inv_4", 6.256), ("mux2i_1", 10.0096), ("nand2_1", 3.7536), ("nand3_1", 5.0048), ("o21ai_1", 5.0048), ("xnor2_1", 8.7584)];

    /// The scalar cell_rise (ns) of arc `arc` of `def` in
    /// scalar_lib_scaled(f); its cell_fall is 0.8 times that.
    pub(crate) fn scalar_arc_rise(def: &crate::cells::CellDef, arc: &crate::cells::ArcSpec, f: f64) -> f64 {
        let base = SCALAR_DELAY.iter().find(|(c, _)| *c == def.name).expect("a cell of scalar_lib").1;
        let k = def.arcs().iter().filter(|a| a.pin == arc.pin).position(|a| a == arc).expect("an arc of the cell");
        let extra = if arc.sense == crate::cells::Sense::Positive { SCALAR_POSITIVE_EXTRA } else { 0.0 };
        (base + SCALAR_STEP * k as f64 + extra) * f
    }

    /// scalar_lib with every cell_rise and cell_fall value times `f`
    /// (written to 1e-9 ns, so the scaling is exact to OpenSTA's float).
    pub(crate) fn scalar_lib_scaled(f: f64) -> String {
        scalar_lib_by_cell(&|_| f)
    }

    /// scalar_lib with the delays of each cell times `f(cell)`.
    pub(crate) fn scalar_lib_by_cell(f: &dyn Fn(&str) -> f64) -> String {
        scalar_lib_of_by_cell(&SCALAR_AREA.iter().map(|(c, _)| crate::cells::find(c).expect("a cell of the cell set")).collect::<Vec<_>>(), f)
    }

    /// A scalar library of `defs` (cells of the cell set).
    pub(crate) fn scalar_lib_of(defs: &[&crate::cells::CellDef], f: f64) -> String {
        scalar_lib_of_by_cell(defs, &|_| f)
    }

    /// A scalar library of `defs`, the delays of each cell times `f(cell)`.
    /// A latch is written as the project's writer writes it: its latch
    /// group, `clock` on its inputs and the timing_type of each arc.
    pub(crate) fn scalar_lib_of_by_cell(defs: &[&crate::cells::CellDef], f: &dyn Fn(&str) -> f64) -> String {
        let cell = |def: &crate::cells::CellDef| {
            let f = f(def.name);
            let area = SCALAR_AREA.iter().find(|(c, _)| *c == def.name).map(|(_, a)| *a).unwrap_or(10.0);
            let clock = |p: &str| match &def.latch {
                Some(l) => format!(" clock : \"{}\";", p == l.enable),
                None => String::new(),
            };
            let latch = match &def.latch {
                Some(l) => format!("    latch (\"{}\", \"{}\") {{ enable : \"{}\"; data_in : \"{}\"; }}\n", l.state, l.state_n, l.enable, l.data_in),
                None => String::new(),
            };
            let pins: String = def.inputs.iter().map(|p| format!("    pin ({p}) {{ direction : input;{} capacitance : 0.0024; }}\n", clock(p))).collect();
            let arcs: String = def
                .arcs()
                .iter()
                .map(|a| {
                    let d = scalar_arc_rise(def, a, f);
                    let cond = match (a.when(), a.sdf_cond()) {
                        (Some(w), Some(s)) => format!(" when : \"{w}\"; sdf_cond : \"{s}\";"),
                        _ => String::new(),
                    };
                    let ty = if def.latch.is_some() { format!(" timing_type : {};", a.kind.timing_type()) } else { String::new() };
                    format!(
                        "      timing () {{ related_pin : \"{}\";{cond} timing_sense : {};{ty}\n        cell_rise (scalar) {{ values (\"{d:.9}\"); }}\n        cell_fall (scalar) {{ values (\"{:.9}\"); }}\n        rise_transition (scalar) {{ values (\"0.04\"); }}\n        fall_transition (scalar) {{ values (\"0.03\"); }} }}\n",
                        a.pin,
                        a.sense.liberty(),
                        d * 0.8
                    )
                })
                .collect();
            format!("  cell ({}) {{\n    area : {area};\n{latch}{pins}    pin ({}) {{ direction : output; function : \"{}\";\n{arcs}    }}\n  }}\n", def.name, def.output, def.function)
        };
        let head = MINI_LIB;
        let head = &head[..head.find("  cell (inv)").unwrap()];
        format!("{head}{}}}\n", defs.iter().map(|d| cell(d)).collect::<String>())
    }

    pub(crate) fn write_tmp(tag: &str, name: &str, text: &str) -> PathBuf {
        let d = scratch_dir(tag).unwrap();
        let p = d.join(name);
        std::fs::write(&p, text).unwrap();
        p
    }

    #[test]
    fn clean_minimal_library_passes() {
        let _g = lock();
        let p = write_tmp("t-clean", "mini.lib", MINI_LIB);
        sta_reads_clean(&p).unwrap();
    }

    #[test]
    fn syntax_error_fails() {
        let _g = lock();
        let p = write_tmp("t-garbled", "g.lib", &MINI_LIB.replace("pin (A) {", "pin (A {"));
        let e = sta_reads_clean(&p).unwrap_err();
        assert!(e.contains("syntax error") && e.contains("g.lib"), "{e}");
    }

    #[test]
    fn truncated_and_empty_libraries_fail() {
        let _g = lock();
        let p = write_tmp("t-trunc", "t.lib", &MINI_LIB[..300]);
        assert!(sta_reads_clean(&p).is_err());
        let p = write_tmp("t-empty", "e.lib", "");
        assert!(sta_reads_clean(&p).is_err());
        assert!(sta_reads_clean(Path::new("/nonexistent/irsmith.lib")).unwrap_err().contains("cannot find"));
    }

    #[test]
    fn a_library_opensta_warns_on_fails() {
        let _g = lock();
        // A timing arc to a pin that does not exist: OpenSTA warns and goes on.
        let p = write_tmp("t-warn", "w.lib", &MINI_LIB.replace("related_pin : \"A\";", "related_pin : \"Z\";"));
        let e = sta_reads_clean(&p).unwrap_err();
        assert!(e.contains("Warning") && e.contains("port Z not found"), "{e}");
    }

    #[test]
    fn an_sta_run_past_its_time_limit_fails_naming_the_script_and_the_limit() {
        let (d, bin) = crate::tool_run::tests::stand_in("t-sta-hang", "echo 'stand-in sta' >&2; sleep 30");
        let w = scratch_dir("t-sta-hang-w").unwrap();
        let t = std::time::Instant::now();
        let e = run_sta_script_with(bin.to_str().unwrap(), Duration::from_millis(400), "Liberty x.lib", "read_liberty.tcl", &[], &w).unwrap_err();
        assert!(t.elapsed() < Duration::from_secs(5), "{:?}", t.elapsed());
        assert!(e.contains("read_liberty.tcl on Liberty x.lib") && e.contains("time limit of 0.400 s") && e.contains("exit status: none") && e.contains("stand-in sta"), "{e}");
        // Just inside: a stand-in that prints the completion marker in
        // 0.3 s passes a 1.5 s limit.
        let (d2, ok) = crate::tool_run::tests::stand_in("t-sta-inside", &format!("sleep 0.3; echo {DONE_MARKER}"));
        run_sta_script_with(ok.to_str().unwrap(), Duration::from_millis(1500), "Liberty x.lib", "read_liberty.tcl", &[], &w).unwrap();
        assert!(run_sta_script_with(ok.to_str().unwrap(), Duration::from_millis(150), "Liberty x.lib", "read_liberty.tcl", &[], &w).unwrap_err().contains("time limit"));
        // Garbled output inside the limit: no marker, a failure still.
        let (d3, bad) = crate::tool_run::tests::stand_in("t-sta-garbled", "echo IRSMITH_STA_DON");
        assert!(run_sta_script_with(bad.to_str().unwrap(), Duration::from_secs(5), "Liberty x.lib", "read_liberty.tcl", &[], &w).unwrap_err().contains("no completion marker"));
        for x in [d, d2, d3, w] {
            std::fs::remove_dir_all(x).ok();
        }
    }

    #[test]
    fn missing_sta_binary_is_a_clear_error() {
        let _g = crate::check::sta::tests::lock_env();
        let p = write_tmp("t-nobin", "mini.lib", MINI_LIB);
        std::env::set_var("IRSMITH_STA", "/nonexistent/irsmith-no-sta");
        let r = sta_reads_clean(&p);
        std::env::remove_var("IRSMITH_STA");
        let e = r.unwrap_err();
        assert!(e.contains("cannot run OpenSTA") && e.contains("IRSMITH_STA"), "{e}");
    }

    const TWO_CELLS: &str = "module chain(a, b, y);
  input a;
  input b;
  output y;
  wire _0_;
  nand2_1 _1_ ( .A(a), .B(b), .Y(_0_) );
  inv_4 _2_ ( .A(_0_), .Y(y) );
endmodule
";
    const SDC: &str = "create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]
";

    fn timing_case(tag: &str, netlist: &str, sdc: &str) -> (PathBuf, Result<StaReport, String>) {
        let d = scratch_dir(tag).unwrap();
        std::fs::write(d.join("cells.lib"), scalar_lib()).unwrap();
        std::fs::write(d.join("m.v"), netlist).unwrap();
        std::fs::write(d.join("c.sdc"), sdc).unwrap();
        let r = sta_times_clean(&d.join("cells.lib"), &d.join("m.v"), "chain", &d.join("c.sdc"));
        (d, r)
    }

    #[test]
    fn times_a_mapped_netlist_clean() {
        let _g = lock();
        let (d, r) = timing_case("t-time", TWO_CELLS, SDC);
        let r = r.unwrap();
        // scalar arcs: nand2_1 then inv_4, the worst input edge (falling a
        // or b: nand2 rises 0.05, inv falls 0.024) vs (0.04 + 0.03)
        assert!((r.worst.arrival_ns - 0.074).abs() < 1e-9, "{}", r.worst.arrival_ns);
        assert_eq!(r.worst.endpoint, "y");
        std::fs::remove_dir_all(d).ok();
    }

    #[test]
    fn timing_fails_on_unconstrained_design_unknown_cell_or_garbled_inputs() {
        let _g = lock();
        let no_clock: String = SDC.lines().filter(|l| !l.contains("vclk")).map(|l| format!("{l}\n")).collect();
        let (_, r) = timing_case("t-time-noclk", TWO_CELLS, &no_clock);
        assert!(r.unwrap_err().contains("unconstrained"));
        let (_, r) = timing_case("t-time-cell", &TWO_CELLS.replace("inv_4 _2_", "buf_2 _2_"), SDC);
        assert!(r.unwrap_err().contains("buf_2"));
        let (_, r) = timing_case("t-time-sdc", TWO_CELLS, &SDC.replace("[all_inputs]\nset_load", "[all_inputs\nset_load"));
        assert!(r.is_err());
        let (_, r) = timing_case("t-time-v", &TWO_CELLS.replace("endmodule", ""), SDC);
        assert!(r.is_err());
    }

    #[test]
    fn judge_needs_status_zero_no_warning_and_the_marker() {
        let ok = format!("read\n{DONE_MARKER}\n");
        judge_sta_output("x", &ok, "", Some(0)).unwrap();
        assert!(judge_sta_output("x", &ok, "", Some(1)).unwrap_err().contains("exit status 1"));
        assert!(judge_sta_output("x", &ok, "", None).is_err());
        assert!(judge_sta_output("x", "read\n", "", Some(0)).unwrap_err().contains("completion marker"));
        let e = judge_sta_output("x", &ok, "Warning 1294: a.lib line 3, port Z not found.\n", Some(0)).unwrap_err();
        assert!(e.contains("port Z not found"), "{e}");
        assert!(judge_sta_output("x", &format!("Error: bad\n{DONE_MARKER}\n"), "", Some(0)).is_err());
    }

    pub(crate) const REPORT: &str = "Startpoint: a (input port clocked by vclk)
Endpoint: y (output port clocked by vclk)
Path Group: vclk
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock vclk (rise edge)
   0.000000    0.000000   clock network delay (ideal)
   0.100000    0.100000 ^ input external delay
   0.000000    0.100000 ^ a (in)
   0.000000    0.100000 ^ _19_/A (inv_4)
   0.022817    0.122817 v _19_/Y (inv_4)
   0.000000    0.122817 v _21_/B (nand3_1)
   0.058737    0.181554 ^ _21_/Y (nand3_1)
   0.000000    0.181554 ^ y (out)
               0.181554   data arrival time

  10.000000   10.000000   clock vclk (rise edge)
   0.000000   10.000000   output external delay
              10.000000   data required time
-----------------------------------------------------------------
               9.818446   slack (MET)
";

    #[test]
    fn parses_a_full_path_report() {
        let r = parse_path_report(REPORT).unwrap();
        assert_eq!(r.startpoint, "a");
        assert_eq!(r.endpoint, "y");
        assert_eq!(r.points.len(), 6);
        assert_eq!(r.points[0], ReportPoint { pin: "a".into(), cell: "in".into(), edge: Edge::Rise, time_ns: 0.1 });
        assert_eq!(r.points[2].edge, Edge::Fall);
        assert_eq!(r.points[4].cell, "nand3_1");
        assert_eq!(r.arrival_ns, 0.181554);
        assert!((r.delay_from("a").unwrap() - 0.081554).abs() < 1e-12);
        assert!(r.delay_from("b").is_err());
        assert_eq!(r.instances(), vec!["_19_".to_string(), "_21_".to_string()]);
    }

    /// OpenSTA's worst path of a design whose latch output feeds logic
    /// (the sign-off design with the latch's enable as a clock): it starts
    /// at the latch, after the time its data arrived while the latch was
    /// open.
    pub(crate) const LATCH_REPORT: &str = "Startpoint: lat (positive level-sensitive latch clocked by gclk)
Endpoint: z (output port clocked by vclk)
Path Group: vclk
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock gclk (rise edge)
   0.000000    0.000000   clock network delay (ideal)
   0.084813    0.084813   time given to startpoint
   0.000000    0.084813 ^ lat/D (dlxtp_1)
   0.174000    0.258813 ^ lat/Q (dlxtp_1)
   0.016205    0.275018 v _12_/Y (inv_4)
   0.024720    0.299738 ^ _13_/Y (nand2_1)
   0.078438    0.378176 v _14_/Y (nand2_1)
   0.000000    0.378176 v z (out)
               0.378176   data arrival time

  10.000000   10.000000   clock vclk (rise edge)
";

    #[test]
    fn parses_a_path_that_starts_at_a_latch() {
        let r = parse_path_report(LATCH_REPORT).unwrap();
        assert_eq!((r.startpoint.as_str(), r.endpoint.as_str()), ("lat", "z"));
        assert_eq!(r.points.len(), 6);
        assert_eq!(r.points[1], ReportPoint { pin: "lat/Q".into(), cell: "dlxtp_1".into(), edge: Edge::Rise, time_ns: 0.258813 });
        assert_eq!(r.arrival_ns, 0.378176);
        assert_eq!(r.instances(), vec!["lat".to_string(), "_12_".to_string(), "_13_".to_string(), "_14_".to_string()]);
        // The same line with other words is not understood.
        assert!(parse_path_report(&LATCH_REPORT.replace("time given to startpoint", "time taken from startpoint")).unwrap_err().contains("cannot parse"));
    }

    /// A path that ends at a latch's data pin (a library with the latch's
    /// setup check, where OpenSTA lets the data borrow time from the open
    /// latch): the endpoint names the latch instance, the path ends at its
    /// D pin. A path that ends at another instance's pin still fails.
    #[test]
    fn parses_a_path_that_ends_at_a_latch() {
        let t = "Startpoint: c0 (input port clocked by vclk)
Endpoint: flag_latch (positive level-sensitive latch clocked by gclk)
Path Group: gclk
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock vclk (rise edge)
   0.000000    0.000000   clock network delay (ideal)
   0.000000    0.000000 v input external delay
   0.000000    0.000000 v c0 (in)
   0.184093    0.184093 ^ _098_/Y (xnor2_1)
   0.084646    0.268739 v _118_/Y (nand2_1)
   0.000000    0.268739 v flag_latch/D (dlxtp_1)
               0.268739   data arrival time

   0.000000    0.000000   clock gclk (rise edge)
               0.000000 ^ flag_latch/GATE (dlxtp_1)
   0.268739    0.268739   time borrowed from endpoint
";
        let r = parse_path_report(t).unwrap();
        assert_eq!((r.endpoint.as_str(), r.points.last().unwrap().pin.as_str()), ("flag_latch", "flag_latch/D"));
        assert_eq!(r.arrival_ns, 0.268739);
        let e = parse_path_report(&t.replace("v flag_latch/D (dlxtp_1)", "v other/D (dlxtp_1)")).unwrap_err();
        assert!(e.contains("ends at other/D but its endpoint is flag_latch"), "{e}");
        let e = parse_path_report(&t.replace("level-sensitive latch", "edge-triggered flip-flop")).unwrap_err();
        assert!(e.contains("ends at flag_latch/D but its endpoint is flag_latch"), "{e}");
    }

    /// The latch's Liberty as the project's writer writes it (latch group,
    /// `clock` on its pins, the rising_edge arc of GATE), with a nand2_1
    /// beside it, reads with no warning; the scalar library's latch too. A
    /// latch group naming an enable or a data pin the cell lacks draws
    /// OpenSTA's warnings and fails.
    #[test]
    fn the_written_latch_library_reads_clean_and_a_bad_latch_group_fails() {
        let _g = lock();
        let h = crate::validate::fixtures::header();
        let def = crate::cells::find("dlxtp_1").unwrap();
        let r = crate::validate::fixtures::synthetic_cell(def);
        let text = crate::predict::liberty_out::cell_library("t", def, &r, &h, Some(15.0144), &[]).to_string();
        for want in ["latch (\"IQ\", \"IQ_N\")", "enable : \"GATE\"", "data_in : \"D\"", "clock : \"true\"", "clock : \"false\"", "timing_type : rising_edge", "function : \"IQ\""] {
            assert!(text.contains(want), "{want}: {text}");
        }
        let p = write_tmp("t-latch", "dlxtp_1.lib", &text);
        sta_reads_clean(&p).unwrap();
        let nand = crate::cells::find("nand2_1").unwrap();
        let mut lib = crate::predict::liberty_out::cell_library("t", def, &r, &h, Some(15.0144), &[]);
        lib.push_group(crate::predict::liberty_out::cell_group(nand, &crate::validate::fixtures::synthetic_cell(nand), &h, Some(3.7536), &[]));
        sta_reads_clean(&write_tmp("t-latch2", "two.lib", &lib.to_string())).unwrap();
        sta_reads_clean(&write_tmp("t-latch-scalar", "scalar.lib", &scalar_lib())).unwrap();
        let e = sta_reads_clean(&write_tmp("t-latch-en", "en.lib", &text.replace("enable : \"GATE\"", "enable : \"GX\""))).unwrap_err();
        assert!(e.contains("enable references unknown port GX") && e.contains("no latch enable found for D -> Q"), "{e}");
        let e = sta_reads_clean(&write_tmp("t-latch-d", "d.lib", &text.replace("data_in : \"D\"", "data_in : \"DX\""))).unwrap_err();
        assert!(e.contains("data_in references unknown port DX"), "{e}");
    }

    #[test]
    fn parses_a_report_with_more_fields() {
        let t = "Startpoint: a (input port)
Endpoint: y (output port)

Fanout         Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------------
                                  0.000000    0.000000 v input external delay
     1    0.008600    0.050000    0.000000    0.000000 v a (in)
                      0.050000    0.000000    0.000000 v _19_/A (inv_4)
     1    0.010000    0.021021    0.040109    0.040109 ^ _19_/Y (inv_4)
                      0.021021    0.000000    0.040109 ^ y (out)
                                              0.040109   data arrival time
";
        let r = parse_path_report(t).unwrap();
        assert_eq!(r.points.len(), 4);
        assert_eq!(r.arrival_ns, 0.040109);
    }

    #[test]
    fn garbled_reports_fail() {
        // A time that is not a number.
        let e = parse_path_report(&REPORT.replace("0.058737    0.181554 ^ _21_/Y", "0.058737    0.18x554 ^ _21_/Y")).unwrap_err();
        assert!(e.contains("cannot parse"), "{e}");
        // An unknown line inside the path.
        assert!(
            parse_path_report(&REPORT.replace("   0.000000    0.100000 ^ _19_/A (inv_4)\n", "   0.0 0.1 ^ _19_/A inv_4 extra\n")).is_err()
        );
        // Cut before the arrival line.
        let cut = &REPORT[..REPORT.find("               0.181554   data arrival time").unwrap()];
        assert!(parse_path_report(cut).unwrap_err().contains("data arrival time"));
        // Arrival disagreeing with the last point.
        assert!(parse_path_report(&REPORT.replace("0.181554   data arrival", "0.281554   data arrival")).is_err());
        // No header, no path, empty text.
        assert!(parse_path_report(&REPORT.replace("Description", "Desc")).is_err());
        assert!(parse_path_report("No paths found.\n").unwrap_err().contains("no path"));
        assert!(parse_path_report("").is_err());
    }

    #[test]
    fn report_blocks_and_units_must_be_present() {
        let out = "IRSMITH_UNITS_BEGIN\n time 1ns\n capacitance 1pF\nIRSMITH_UNITS_END\nIRSMITH_REPORT rise\nabc\nIRSMITH_REPORT_END\n";
        check_units(out).unwrap();
        assert_eq!(report_block(out, "rise").unwrap(), "abc\n");
        assert!(report_block(out, "fall").is_err());
        assert!(report_block("IRSMITH_REPORT rise\nabc\n", "rise").is_err());
        assert!(check_units(&out.replace("1ns", "1ps")).is_err());
        assert!(check_units("time 1ns\n").is_err());
    }
}
