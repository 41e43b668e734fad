//! The sign-off gates run by `irsmith check`. Each gate writes its report to
//! <out>/reports/<gate>.txt and gives a verdict; a gate that cannot run (a
//! missing tool, file or result) fails, it is never a pass or a skip.
use super::compare::{histogram, judge, median, rel_error, Item, Limit, Verdict};
use super::unmet::{arc_left_out, leakage_left_out, read_exclusions, Exclusion};
use crate::cells::{self, CellDef};
use crate::deck::Kit;
use crate::flow::{self, read_models, read_results, Paths};
use crate::liberty::{self, Cell};
use crate::predict::liberty_out;
use crate::predict::model::CellModel;
use crate::sim::result::CellResult;
use std::fmt::Write;
use std::path::{Path, PathBuf};

/// The specification's held-out limits ("Proof"): delay worst error 5 % or
/// 2 ps, whichever is larger; internal energy 5 % or 1 fJ per transition;
/// leakage 5 % or 1 pA per state.
pub const DELAY_LIMIT: Limit = Limit { rel: 0.05, abs: 2e-12 };
pub const ENERGY_LIMIT: Limit = Limit { rel: 0.05, abs: 1e-15 };
pub const LEAKAGE_LIMIT: Limit = Limit { rel: 0.05, abs: 1e-12 };
/// Pin capacitance: the specification's 5 % relative limit; it names no
/// absolute floor for capacitance, so none is used.
pub const PIN_CAP_LIMIT: Limit = Limit { rel: 0.05, abs: 0.0 };
/// Timing sense must match the simulated direction exactly.
pub const SENSE_LIMIT: Limit = Limit { rel: 0.0, abs: 0.0 };
/// The specification's kit-agreement limits at the nominal point: median
/// error over a cell's delay tables 25 % (plain netlists), over its power
/// tables 40 %.
pub const KIT_DELAY_MEDIAN: f64 = 0.25;
pub const KIT_POWER_MEDIAN: f64 = 0.40;

pub const GATES: [&str; 9] = ["netlists", "cache", "liberty", "synth", "holdout", "corners", "kit", "entries", "path"];

pub struct Outcome {
    pub gate: String,
    pub pass: bool,
    pub report: String,
}

/// Arc classes and the limit each is judged by. Transitions are judged by
/// the delay limit: they are delay tables of the same timing group.
pub const TABLE_CLASSES: [(&str, Limit); 6] = [
    ("cell_rise", DELAY_LIMIT),
    ("cell_fall", DELAY_LIMIT),
    ("rise_transition", DELAY_LIMIT),
    ("fall_transition", DELAY_LIMIT),
    ("rise_power", ENERGY_LIMIT),
    ("fall_power", ENERGY_LIMIT),
];

/// Every table value of a Liberty cell, by (class, pin, i, j), in SI units.
pub fn liberty_table<'a>(cell: &'a Cell, output: &str, class: &str, pin: &str) -> Result<&'a crate::table::Table, String> {
    let out = cell.pin(output).ok_or_else(|| format!("cell {}: no pin {output}", cell.name))?;
    let t = if class.ends_with("_power") {
        let ip = out
            .internal_power
            .iter()
            .find(|g| g.related_pin.as_deref() == Some(pin))
            .ok_or_else(|| format!("cell {}: no internal_power with related_pin {pin}", cell.name))?;
        if class == "rise_power" {
            ip.rise_power.as_ref()
        } else {
            ip.fall_power.as_ref()
        }
    } else {
        let tg = out.timing.iter().find(|g| g.related_pin == pin).ok_or_else(|| format!("cell {}: no timing group with related_pin {pin}", cell.name))?;
        match class {
            "cell_rise" => tg.cell_rise.as_ref(),
            "cell_fall" => tg.cell_fall.as_ref(),
            "rise_transition" => tg.rise_transition.as_ref(),
            "fall_transition" => tg.fall_transition.as_ref(),
            _ => None,
        }
    };
    t.ok_or_else(|| format!("cell {}: arc {pin} has no {class} table", cell.name))
}

pub fn result_table<'a>(r: &'a CellResult, class: &str, pin: &str) -> Result<&'a crate::table::Table, String> {
    let a = r.arc(pin).ok_or_else(|| format!("cell {}: no arc {pin} in the results", r.cell))?;
    a.table(class).ok_or_else(|| format!("unknown table class {class}"))
}

/// Items comparing a written-and-read-back Liberty cell with direct results,
/// by class name (table classes, leakage, pin_capacitance).
pub fn cell_items(def: &CellDef, lib: &Cell, direct: &CellResult, tag: &str, ex: &[Exclusion]) -> Result<Vec<(String, Vec<Item>)>, String> {
    let mut out = Vec::new();
    for (class, _) in TABLE_CLASSES {
        let mut items = Vec::new();
        for pin in def.inputs.iter().filter(|p| !arc_left_out(ex, def.name, p)) {
            let l = liberty_table(lib, def.output, class, pin)?;
            let d = result_table(direct, class, pin)?;
            if l.index_1 != d.index_1 && l.index_1.iter().zip(&d.index_1).any(|(a, b)| rel_error(*a, *b) > 1e-6) {
                return Err(format!("cell {} {class} {pin}: index_1 differs from the direct run's", def.name));
            }
            for (i, j, v) in d.iter_points() {
                let lv = l.values.get(i).and_then(|r| r.get(j)).copied().ok_or_else(|| format!("cell {} {class} {pin}: no value at ({i},{j})", def.name))?;
                items.push(Item::new(format!("{tag} {} {pin}->{} {class} ({i},{j})", def.name, def.output), lv, v));
            }
        }
        out.push((class.to_string(), items));
    }
    // Timing sense: -1 negative_unate, +1 positive_unate, 0 non_unate, from
    // the Liberty and from the direct run's settled output levels.
    let mut sense = Vec::new();
    for pin in def.inputs.iter().filter(|p| !arc_left_out(ex, def.name, p)) {
        let out = lib.pin(def.output).ok_or_else(|| format!("cell {}: no pin {}", def.name, def.output))?;
        let tg = out.timing.iter().find(|g| g.related_pin == *pin).ok_or_else(|| format!("cell {}: no timing group for {pin}", def.name))?;
        let lib_sense = match tg.timing_sense.as_deref() {
            Some("negative_unate") => -1.0,
            Some("positive_unate") => 1.0,
            Some("non_unate") => 0.0,
            other => return Err(format!("cell {} arc {pin}: timing_sense {other:?} is not a Liberty sense", def.name)),
        };
        let a = direct.arc(pin).ok_or_else(|| format!("cell {}: no arc {pin}", def.name))?;
        let swing = a.out_after_input_rise - a.out_after_input_fall;
        let sim_sense = if swing < -0.5 * direct.vdd {
            -1.0
        } else if swing > 0.5 * direct.vdd {
            1.0
        } else {
            0.0
        };
        sense.push(Item::new(format!("{tag} {} {pin}->{} timing_sense", def.name, def.output), lib_sense, sim_sense));
    }
    out.push(("timing_sense".into(), sense));
    let mut leak = Vec::new();
    for l in direct.leakage.iter().filter(|l| !leakage_left_out(ex, def.name, &l.when)) {
        let lp = lib
            .leakage_power
            .iter()
            .find(|g| g.when.as_deref().map(normalise_when) == Some(normalise_when(&l.when)))
            .ok_or_else(|| format!("cell {}: no leakage_power for when \"{}\"", def.name, l.when))?;
        // Leakage power over VDD: the current the state draws.
        leak.push(Item::new(format!("{tag} {} leakage when {}", def.name, l.when), lp.value / direct.vdd, l.current));
    }
    out.push(("leakage".into(), leak));
    let mut caps = Vec::new();
    for pc in &direct.pin_caps {
        let p = lib.pin(&pc.pin).ok_or_else(|| format!("cell {}: no pin {}", def.name, pc.pin))?;
        let get = |v: Option<f64>, what: &str| v.ok_or_else(|| format!("cell {} pin {}: no {what}", def.name, pc.pin));
        caps.push(Item::new(format!("{tag} {} pin {} rise_capacitance", def.name, pc.pin), get(p.rise_capacitance, "rise_capacitance")?, pc.rise));
        caps.push(Item::new(format!("{tag} {} pin {} fall_capacitance", def.name, pc.pin), get(p.fall_capacitance, "fall_capacitance")?, pc.fall));
        caps.push(Item::new(format!("{tag} {} pin {} capacitance", def.name, pc.pin), get(p.capacitance, "capacitance")?, 0.5 * (pc.rise + pc.fall)));
    }
    out.push(("pin_capacitance".into(), caps));
    Ok(out)
}

fn normalise_when(w: &str) -> String {
    w.replace(' ', "").replace('*', "&")
}

pub fn class_limit(class: &str) -> Limit {
    match class {
        "leakage" => LEAKAGE_LIMIT,
        "pin_capacitance" => PIN_CAP_LIMIT,
        "timing_sense" => SENSE_LIMIT,
        c => TABLE_CLASSES.iter().find(|(n, _)| *n == c).map(|(_, l)| *l).expect("known class"),
    }
}

/// Write the predicted Liberty of `model` at `x` into `dir`, read it back and
/// return the typed cell: comparisons see what a tool would read.
pub fn written_cell(model: &CellModel, x: &crate::point::Coded, header: &liberty::Header, root: &Path, dir: &Path, ex: &[Exclusion]) -> Result<Cell, String> {
    let def = cells::find(&model.cell).ok_or_else(|| format!("unknown cell {}", model.cell))?;
    let netlist = crate::deck::Netlist::read(&def.netlist_path(root))?;
    let r = model.predict(x);
    let lib = liberty_out::cell_library(&format!("irsmith_{}", def.name), def, &r, header, liberty_out::gate_area(&netlist), ex);
    let p = dir.join(format!("{}.lib", def.name));
    flow::write_atomic(&p, &lib.to_string())?;
    let (g, h) = liberty::read_library(&p).map_err(|e| e.to_string())?;
    liberty::read_cell(&g, &h, def.name).map_err(|e| e.to_string())
}

/// Compare predictions (through written Liberty) with direct runs at the
/// points of a result set, per cell and class.
pub fn accuracy_gate(paths: &Paths, kit: &Kit, set: &str, title: &str) -> Result<Outcome, String> {
    let models = read_models(&paths.model())?;
    let direct = read_results(&paths.results(set))?;
    let all_ex = read_exclusions(&paths.root)?;
    let (_, header) = liberty::read_library(&kit.liberty_tt).map_err(|e| e.to_string())?;
    let mut report = String::new();
    let _ = writeln!(report, "{title}: predicted Liberty (written, read back) against direct ngspice runs at {} results", direct.len());
    let _ = writeln!(report, "limits: the specification's delay 5 % or 2 ps (also applied here to transitions), internal energy 5 % or 1 fJ, leakage 5 % or 1 pA; its 5 % applied to pin capacitance; timing_sense exact");
    let mut pass = true;
    let mut missed_cells = Vec::new();
    let mut all_ratios: Vec<(String, Vec<f64>)> = Vec::new();
    for m in &models {
        let def = cells::find(&m.cell).ok_or_else(|| format!("unknown cell {}", m.cell))?;
        let runs: Vec<&CellResult> = direct.iter().filter(|r| r.cell == m.cell).collect();
        if runs.is_empty() {
            return Err(format!("{title}: no direct runs of cell {}", m.cell));
        }
        let mut by_class: Vec<(String, Vec<Item>)> = Vec::new();
        let mut left_out: Vec<(String, Vec<Item>)> = Vec::new();
        for (k, r) in runs.iter().enumerate() {
            let ex = if r.point == crate::point::Coded::NOMINAL { Vec::new() } else { all_ex.clone() };
            let dir = paths.out.join("check").join(set).join(format!("{}-{k:02}", m.cell));
            let cell = written_cell(m, &r.point, &header, &paths.root, &dir, &ex)?;
            for (class, items) in cell_items(def, &cell, r, &format!("point {k:02}"), &ex)? {
                match by_class.iter_mut().find(|(c, _)| *c == class) {
                    Some(slot) => slot.1.extend(items),
                    None => by_class.push((class, items)),
                }
            }
            for (entry, items) in left_out_items(def, &m.predict(&r.point), r, &format!("point {k:02}"), &ex)? {
                match left_out.iter_mut().find(|(c, _)| *c == entry) {
                    Some(slot) => slot.1.extend(items),
                    None => left_out.push((entry, items)),
                }
            }
        }
        let mut cell_pass = true;
        let _ = writeln!(report, "\ncell {} ({} points)", m.cell, runs.len());
        for (class, items) in &by_class {
            if items.is_empty() {
                continue;
            }
            let limit = class_limit(class);
            let v: Verdict = judge(items, limit).map_err(|e| format!("{title} {} {class}: {e}", m.cell))?;
            let _ = writeln!(
                report,
                "  {class:<16} {} worst error {:.3e} (allowed {:.3e}, ratio {:.3}) at {}; worst relative {:.2} %",
                if v.pass() { "PASS" } else { "MISS" },
                v.worst_error,
                v.worst_allowed,
                v.worst_ratio,
                v.worst_label,
                100.0 * v.worst_rel
            );
            let ratios: Vec<f64> = items.iter().map(|it| ratio_of(it, limit)).collect();
            for line in histogram(&format!("{} {class}", m.cell), &ratios).lines() {
                let _ = writeln!(report, "    {line}");
            }
            match all_ratios.iter_mut().find(|(c, _)| c == class) {
                Some(s) => s.1.extend(ratios.iter().copied()),
                None => all_ratios.push((class.clone(), ratios.clone())),
            }
            for f in v.failures.iter().take(5) {
                let _ = writeln!(report, "    miss: {f}");
            }
            cell_pass &= v.pass();
        }
        for (entry, items) in &left_out {
            let limit = if entry.starts_with("leakage") { LEAKAGE_LIMIT } else { DELAY_LIMIT };
            let v = judge(items, limit).map_err(|e| format!("{title} {} {entry}: {e}", m.cell))?;
            let _ = writeln!(
                report,
                "  left out (UNMET.md): {} {entry}: surrogate worst error {:.3e} (allowed {:.3e}, ratio {:.3}), worst relative {:.2} %{}",
                m.cell,
                v.worst_error,
                v.worst_allowed,
                v.worst_ratio,
                100.0 * v.worst_rel,
                if v.pass() { "; within the limits at these points" } else { "" }
            );
        }
        if !cell_pass {
            missed_cells.push(m.cell.clone());
        }
        pass &= cell_pass;
    }
    let _ = writeln!(report, "\nerror histograms per arc class, every cell and point");
    for (class, ratios) in &all_ratios {
        for line in histogram(class, ratios).lines() {
            let _ = writeln!(report, "  {line}");
        }
    }
    if !missed_cells.is_empty() {
        let _ = writeln!(report, "\ncells with a written entry that misses: {}", missed_cells.join(", "));
    }
    Ok(Outcome { gate: set.to_string(), pass, report })
}

fn ratio_of(it: &Item, limit: Limit) -> f64 {
    let a = limit.allowed(it.reference);
    if a > 0.0 {
        it.error() / a
    } else if it.error() == 0.0 {
        0.0
    } else {
        f64::INFINITY
    }
}

/// The surrogate's values of the left-out entries against direct runs, for
/// the report: (entry name, items). The arc entries pool the arc's delay
/// and transition tables, judged by the delay limit.
pub fn left_out_items(def: &CellDef, predicted: &CellResult, direct: &CellResult, tag: &str, ex: &[Exclusion]) -> Result<Vec<(String, Vec<Item>)>, String> {
    let mut out = Vec::new();
    for l in direct.leakage.iter().filter(|l| leakage_left_out(ex, def.name, &l.when)) {
        let p = predicted.leakage.iter().find(|q| q.when == l.when).ok_or_else(|| format!("no predicted state {}", l.when))?;
        out.push((format!("leakage when {}", l.when), vec![Item::new(format!("{tag} {} leakage when {}", def.name, l.when), p.current, l.current)]));
    }
    for pin in def.inputs.iter().filter(|p| arc_left_out(ex, def.name, p)) {
        let mut items = Vec::new();
        for class in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"] {
            let pt = result_table(predicted, class, pin)?;
            let dt = result_table(direct, class, pin)?;
            for (i, j, v) in dt.iter_points() {
                items.push(Item::new(format!("{tag} {} {pin} {class} ({i},{j})", def.name), pt.values[i][j], v));
            }
        }
        out.push((format!("arc {pin}"), items));
    }
    Ok(out)
}

/// Kit agreement at the nominal point: median relative error per cell over
/// its delay tables and over its power tables against the shipped tt tables.
pub fn kit_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    let models = read_models(&paths.model())?;
    let (kit_lib, kit_header) = liberty::read_library(&kit.liberty_tt).map_err(|e| e.to_string())?;
    let mut report = String::from("kit agreement at the nominal point: predicted Liberty against the shipped sky130_fd_sc_hd tt tables\n");
    let _ = writeln!(report, "limits (the specification's, plain netlists): median error over a cell's delay tables <= {:.0} %, over its power tables <= {:.0} %", 100.0 * KIT_DELAY_MEDIAN, 100.0 * KIT_POWER_MEDIAN);
    let mut medians = Vec::new();
    for m in &models {
        let def = cells::find(&m.cell).ok_or_else(|| format!("unknown cell {}", m.cell))?;
        let dir = paths.out.join("check").join("kit");
        // The nominal library is the characterised run: nothing left out.
        let ex: Vec<Exclusion> = Vec::new();
        let ours = written_cell(m, &crate::point::Coded::NOMINAL, &kit_header, &paths.root, &dir, &ex)?;
        let theirs = liberty::read_cell(&kit_lib, &kit_header, def.kit_name).map_err(|e| e.to_string())?;
        let (v, t) = kit_medians(def, &ours, &theirs, &mut report, &ex)?;
        let (dp, pp) = kit_verdict(v, t);
        let _ = writeln!(report, "cell {}: delay tables median {:.1} % ({}), power tables median {:.1} % ({})", m.cell, 100.0 * v, if dp { "PASS" } else { "MISS" }, 100.0 * t, if pp { "PASS" } else { "MISS" });
        medians.push((m.cell.clone(), v, t));
    }
    Ok(Outcome { gate: "kit".into(), pass: kit_cells_pass(&medians), report })
}

/// (delay median within its limit, power median within its limit); a NaN
/// median is a miss.
pub fn kit_verdict(delay_median: f64, power_median: f64) -> (bool, bool) {
    (delay_median <= KIT_DELAY_MEDIAN, power_median <= KIT_POWER_MEDIAN)
}

/// The kit gate over several cells: every cell within both limits.
pub fn kit_cells_pass(medians: &[(String, f64, f64)]) -> bool {
    !medians.is_empty() && medians.iter().all(|(_, d, p)| kit_verdict(*d, *p) == (true, true))
}

/// Median relative errors (delay tables, power tables) of `ours` against
/// `theirs`, read by table lookup at our grid points; per-class medians are
/// written to `report`.
pub fn kit_medians(def: &CellDef, ours: &Cell, theirs: &Cell, report: &mut String, ex: &[Exclusion]) -> Result<(f64, f64), String> {
    let mut delay = Vec::new();
    let mut power = Vec::new();
    for (class, _) in TABLE_CLASSES {
        let mut cls = Vec::new();
        for pin in def.inputs.iter().filter(|p| !arc_left_out(ex, def.name, p)) {
            let o = liberty_table(ours, def.output, class, pin)?;
            let k = liberty_table(theirs, def.output, class, pin)?;
            for (i, j, v) in o.iter_points() {
                let kv = k.lookup(o.index_1[i], o.index_2[j]);
                cls.push(rel_error(v, kv));
            }
        }
        let med = median(&cls)?;
        let _ = writeln!(report, "  {} {class:<16} median {:.1} %", def.name, 100.0 * med);
        if class.ends_with("_power") {
            power.extend(cls);
        } else {
            delay.extend(cls);
        }
    }
    Ok((median(&delay)?, median(&power)?))
}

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

pub const MERGED_LIB: &str = "irsmith_tt_025C_1v80.lib";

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
pub fn path_gate(paths: &Paths) -> Result<Outcome, String> {
    let lib = paths.lib_dir().join(MERGED_LIB);
    let work = paths.out.join("check").join("path");
    let r = super::path::check_timed_path(&paths.root, &lib, &paths.root.join(super::path::CHAIN_DESIGN), super::path::CHAIN_TOP, &paths.root.join(super::path::CHAIN_SDC), &work)?;
    Ok(Outcome { gate: "path".into(), pass: r.pass, report: format!("{}\n", r.summary()) })
}

/// Our netlists against the kit cells' pins, widths, lengths and fingers.
pub fn netlists_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    let kit_spice = std::fs::read_to_string(&kit.cell_spice).map_err(|e| format!("cannot read {}: {e}", kit.cell_spice.display()))?;
    let mut report = String::from("our netlists against the kit cells they are sized like (pins, W, L, finger count)\n");
    let mut pass = true;
    for c in cells::CELLS {
        let n = crate::deck::Netlist::read(&c.netlist_path(&paths.root))?;
        let (ports, devs) = crate::deck::netlist::kit_devices(&kit_spice, c.kit_name)?;
        let d = crate::deck::netlist::compare_with_kit(&n, &ports, &devs);
        let _ = writeln!(report, "{} {} vs {}: {}", if d.is_empty() { "PASS" } else { "MISS" }, c.name, c.kit_name, if d.is_empty() { "same sizes".to_string() } else { d.join("; ") });
        pass &= d.is_empty();
    }
    Ok(Outcome { gate: "netlists".into(), pass, report })
}

/// The cache returns what a fresh run gives: inv_4 at the nominal point and
/// at the point that differs from it only in L (both L ratios 1.10) run
/// through one new cache, then the L point again with no cache. The two runs
/// of the L point must agree within the held-out limits; a cache key that
/// missed the L values would hand back the nominal results.
pub fn cache_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    use crate::sim::cache::Cache;
    use crate::sim::characterise::{NamedPoint, Setup};
    use crate::sim::pool::Pool;
    let cell = cells::find("inv_4").expect("inv_4 is a cell");
    let (setup, _, _) = Setup::from_kit(kit.clone(), &paths.root, vec![cell])?;
    let work = paths.out.join("check").join("cache");
    let _ = std::fs::remove_dir_all(&work);
    let nominal = NamedPoint { name: "nominal".into(), point: crate::point::Coded::NOMINAL };
    let mut lx = crate::point::Coded::NOMINAL;
    lx.0[2] = 1.0;
    lx.0[3] = 1.0;
    let lpoint = NamedPoint { name: "l-max".into(), point: lx };
    let cached = Pool { workers: 1, run_root: work.join("runs"), cache: Cache::new(work.join("cache")), progress: false };
    // First the nominal point fills the cache, then the L point reads it.
    setup.run(&cached, std::slice::from_ref(&nominal)).map_err(|e| e.join("\n"))?;
    let (via_cache, _) = setup.run(&cached, std::slice::from_ref(&lpoint)).map_err(|e| e.join("\n"))?;
    let fresh_pool = Pool { workers: 1, run_root: work.join("runs-fresh"), cache: Cache::new(work.join("cache-fresh")), progress: false };
    let (fresh, _) = setup.run(&fresh_pool, std::slice::from_ref(&lpoint)).map_err(|e| e.join("\n"))?;
    let (a, b) = (&via_cache[0], &fresh[0]);
    let mut report = String::from("cache: inv_4 at L ratio 1.10 read through a cache that first held the nominal point, against a run with an empty cache\n");
    let mut pass = true;
    for (class, limit) in TABLE_CLASSES {
        let items: Vec<Item> = b
            .arcs
            .iter()
            .flat_map(|arc| {
                let t = result_table(b, class, &arc.pin).expect("class");
                let u = result_table(a, class, &arc.pin).expect("class");
                t.iter_points().map(move |(i, j, v)| Item::new(format!("{} {class} ({i},{j})", arc.pin), u.values[i][j], v)).collect::<Vec<_>>()
            })
            .collect();
        let v = judge(&items, limit)?;
        let _ = writeln!(report, "  {class:<16} {} worst error {:.3e} (allowed {:.3e}) at {}", if v.pass() { "PASS" } else { "MISS" }, v.worst_error, v.worst_allowed, v.worst_label);
        pass &= v.pass();
    }
    Ok(Outcome { gate: "cache".into(), pass, report })
}

/// Each Liberty entry type of the written nominal library against an
/// independent deck that measures it another way (src/check/independent.rs),
/// under the project's own tolerances (PROJECT_TOLERANCES, each with its
/// reason there).
pub fn entries_gate(paths: &Paths, kit: &Kit, jobs: usize) -> Result<Outcome, String> {
    use super::independent::{compare, edge_separation, run_independent, Verdict as V, PROJECT_TOLERANCES};
    use crate::sim::cache::Cache;
    use crate::sim::characterise::Setup;
    use crate::sim::pool::Pool;
    // The nominal library holds every entry (it is the characterised run).
    let ex: Vec<Exclusion> = Vec::new();
    let mut report = String::from("Liberty entries of the nominal library (out/lib) against independent decks (delay/transition: PWL input, gear, crossing times; energy: VGND charge and cycle energy; capacitance: AC admittance and constant-current charge; leakage: VGND current)\n");
    let mut pass = true;
    for def in cells::CELLS {
        // The Liberty first: a missing or garbled file fails before any run.
        let f = paths.lib_dir().join(format!("{}.lib", def.name));
        let (g, h) = liberty::read_library(&f).map_err(|e| e.to_string())?;
        let cell = liberty::read_cell(&g, &h, def.name).map_err(|e| e.to_string())?;
        let (setup, _, _) = Setup::from_kit(kit.clone(), &paths.root, vec![def])?;
        let pool = Pool { workers: jobs.max(1), run_root: paths.out.join("check").join("entries").join("runs"), cache: Cache::new(&paths.cache), progress: false };
        let mut indep = run_independent(&setup, def, &pool)?;
        indep.leakage.retain(|l| !leakage_left_out(&ex, def.name, &l.when));
        indep.items.retain(|i| !arc_left_out(&ex, def.name, &i.pin) || i.quantity.ends_with("capacitance"));
        let lib_values = |pin: &str, q: &str, point: Option<(usize, usize)>| -> Option<f64> {
            match q {
                "leakage_power" => cell.leakage_power.iter().find(|l| l.when.as_deref() == Some(pin)).map(|l| l.value),
                "capacitance" => cell.pin(pin)?.capacitance,
                "rise_capacitance" => cell.pin(pin)?.rise_capacitance,
                "fall_capacitance" => cell.pin(pin)?.fall_capacitance,
                "timing_sense" => {
                    let tg = cell.pin(def.output)?.timing.iter().find(|g| g.related_pin == pin)?;
                    match tg.timing_sense.as_deref()? {
                        "negative_unate" => Some(-1.0),
                        "positive_unate" => Some(1.0),
                        _ => Some(0.0),
                    }
                }
                _ => {
                    let (i, j) = point?;
                    let t = liberty_table(&cell, def.output, q, pin).ok()?;
                    t.values.get(i)?.get(j).copied()
                }
            }
        };
        let findings = compare(&indep, lib_values, &PROJECT_TOLERANCES);
        let bad: Vec<_> = findings.iter().filter(|f| f.verdict == V::Fail).collect();
        let sep = edge_separation(&indep, &PROJECT_TOLERANCES);
        let seen = sep.iter().filter(|s| s.distinguishable).count();
        let _ = writeln!(
            report,
            "{} {}: {} of {} entries agree; rise/fall pairs separable by more than twice the tolerance at {} of {} checked points",
            if bad.is_empty() { "PASS" } else { "MISS" },
            def.name,
            findings.len() - bad.len(),
            findings.len(),
            seen,
            sep.len()
        );
        for (q, r) in &worst_by_quantity(&findings) {
            let _ = writeln!(report, "    {q:<18} worst error / tolerance {r:.3}");
        }
        for b in bad.iter().take(8) {
            let _ = writeln!(report, "    miss: {} {} {:?}: Liberty {:?} vs independent {:.4e}: {}", b.pin, b.quantity, b.point, b.liberty, b.independent, b.reason);
        }
        pass &= bad.is_empty();
    }
    Ok(Outcome { gate: "entries".into(), pass, report })
}

/// The greatest |error| / tolerance per quantity, in first-seen order; a
/// finding with no error (a missing value) counts as infinite.
pub fn worst_by_quantity(findings: &[super::independent::Finding]) -> Vec<(String, f64)> {
    let mut by_q: Vec<(String, f64)> = Vec::new();
    for f in findings {
        let r = f.error.map(|e| e.abs() / f.limit.max(f64::MIN_POSITIVE)).unwrap_or(f64::INFINITY);
        match by_q.iter_mut().find(|(q, _)| *q == f.quantity) {
            Some(s) => s.1 = s.1.max(r),
            None => by_q.push((f.quantity.clone(), r)),
        }
    }
    by_q
}

pub fn run_one(paths: &Paths, kit: &Kit, gate: &str, jobs: usize) -> Outcome {
    let r = match gate {
        "netlists" => netlists_gate(paths, kit),
        "cache" => cache_gate(paths, kit),
        "liberty" => liberty_gate(paths),
        "synth" => synth_gate(paths),
        "holdout" => accuracy_gate(paths, kit, "holdout", "held-out accuracy"),
        "corners" => accuracy_gate(paths, kit, "corners", "cross-term corners"),
        "kit" => kit_gate(paths, kit),
        "path" => path_gate(paths),
        "entries" => entries_gate(paths, kit, jobs),
        other => Err(format!("unknown gate '{other}' (known: {})", GATES.join(", "))),
    };
    match r {
        Ok(o) => o,
        Err(e) => Outcome { gate: gate.to_string(), pass: false, report: format!("gate {gate} could not run: {e}\n") },
    }
}

pub fn run_gates(paths: &Paths, kit: &str, gate: &str, jobs: usize) -> Result<(), String> {
    let kit = Kit::locate(kit)?;
    let list: Vec<&str> = if gate == "all" { GATES.to_vec() } else { vec![gate] };
    let mut failed = Vec::new();
    for g in &list {
        let o = run_one(paths, &kit, g, jobs);
        println!("==== gate {}: {}", o.gate, if o.pass { "PASS" } else { "FAIL" });
        print!("{}", o.report);
        flow::write_atomic(&paths.reports().join(format!("{}.txt", o.gate)), &o.report)?;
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::result::{ArcResult, Leakage, PinCap};
    use crate::table::Table;

    fn header() -> liberty::Header {
        let kit = Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
        liberty::read_library(&kit.liberty_tt).unwrap().1
    }

    /// A nand2_1 result whose table corners all differ.
    fn synthetic() -> CellResult {
        let s: Vec<f64> = (0..7).map(|i| 0.01e-9 * (1.0 + i as f64)).collect();
        let l: Vec<f64> = (0..7).map(|j| 0.001e-12 * (1.0 + 2.0 * j as f64)).collect();
        let t = |base: f64, a: f64, b: f64| Table::new(s.clone(), l.clone(), (0..7).map(|i| (0..7).map(|j| base + a * i as f64 + b * j as f64 + 1e-3 * base * (i * j) as f64).collect()).collect());
        let arc = |pin: &str, k: f64| ArcResult {
            pin: pin.into(),
            cell_rise: t(100e-12 * k, 20e-12, 30e-12),
            cell_fall: t(80e-12 * k, 15e-12, 25e-12),
            rise_transition: t(60e-12 * k, 10e-12, 40e-12),
            fall_transition: t(50e-12 * k, 9e-12, 35e-12),
            rise_power: t(20e-15 * k, 1e-15, 2e-15),
            fall_power: t(-10e-15 * k, 0.5e-15, -3e-15),
            out_after_input_rise: 0.0,
            out_after_input_fall: 1.8,
        };
        CellResult {
            cell: "nand2_1".into(),
            point: crate::point::Coded::NOMINAL,
            vdd: 1.8,
            arcs: vec![arc("A", 1.0), arc("B", 1.3)],
            pin_caps: vec![PinCap { pin: "A".into(), rise: 2.4e-15, fall: 2.3e-15 }, PinCap { pin: "B".into(), rise: 2.5e-15, fall: 2.2e-15 }],
            leakage: ["!A&!B", "!A&B", "A&!B", "A&B"].iter().enumerate().map(|(k, w)| Leakage { when: w.to_string(), current: 1e-12 * 10f64.powi(k as i32) }).collect(),
        }
    }

    fn written(r: &CellResult, ex: &[Exclusion]) -> Cell {
        let def = cells::find("nand2_1").unwrap();
        let lib = liberty_out::cell_library("t", def, r, &header(), 1.0, ex);
        let (g, h) = liberty::parse_library(&lib.to_string(), "synthetic").unwrap();
        liberty::read_cell(&g, &h, "nand2_1").unwrap()
    }

    /// Judge every class; return (class, failures) for the classes that fail.
    fn misses(lib: &Cell, direct: &CellResult, ex: &[Exclusion]) -> Vec<(String, usize)> {
        let def = cells::find("nand2_1").unwrap();
        cell_items(def, lib, direct, "t", ex)
            .unwrap()
            .into_iter()
            .filter(|(_, items)| !items.is_empty())
            .map(|(c, items)| {
                let v = judge(&items, class_limit(&c)).unwrap();
                (c, v.failures.len())
            })
            .filter(|(_, n)| *n > 0)
            .collect()
    }

    #[test]
    fn written_liberty_reads_back_equal_to_the_result() {
        let r = synthetic();
        assert!(misses(&written(&r, &[]), &r, &[]).is_empty());
    }

    /// One table point of one class moved just past, or just inside, its
    /// limit: relative and absolute terms, above and below the reference.
    #[test]
    fn one_point_just_past_its_limit_fails_only_its_class() {
        let r = synthetic();
        let lib = written(&r, &[]);
        // Per class: the point with the largest |value| (relative term
        // rules) and the one with the smallest (absolute term rules).
        for (class, abs) in [("cell_rise", 2e-12), ("fall_transition", 2e-12), ("rise_power", 1e-15), ("fall_power", 1e-15)] {
            let pick = |d: &CellResult| result_table(d, class, "B").unwrap().clone();
            let t0 = pick(&r);
            let pts: Vec<(usize, usize, f64)> = t0.iter_points().collect();
            let big = pts.iter().cloned().fold(pts[0], |a, b| if b.2.abs() > a.2.abs() { b } else { a });
            let small = pts.iter().cloned().fold(pts[0], |a, b| if b.2.abs() < a.2.abs() { b } else { a });
            let mut cases = vec![((big.0, big.1), "rel")];
            assert!(0.05 * big.2.abs() > 1.2 * abs, "{class}: no point where the relative term rules");
            if 0.05 * small.2.abs() < 0.8 * abs {
                cases.push(((small.0, small.1), "abs"));
            }
            for ((i, j), kind) in cases {
                for sign in [1.0f64, -1.0] {
                    for (factor, expect_fail) in [(1.01, true), (0.99, false)] {
                        let mut d = r.clone();
                        let t = match class {
                            "cell_rise" => &mut d.arcs[1].cell_rise,
                            "fall_transition" => &mut d.arcs[1].fall_transition,
                            "rise_power" => &mut d.arcs[1].rise_power,
                            _ => &mut d.arcs[1].fall_power,
                        };
                        let v: f64 = t.values[i][j];
                        // Move the direct value d = v - sign * delta so the
                        // written v sits `factor` times the allowed error
                        // from it: relative term delta = 0.05 factor |d|,
                        // absolute term delta = factor * abs.
                        let delta = if kind == "rel" { 0.05 * factor * v.abs() / (1.0 + 0.05 * factor * sign * v.signum()) } else { factor * abs };
                        t.values[i][j] = v - sign * delta;
                        let m = misses(&lib, &d, &[]);
                        if expect_fail {
                            assert_eq!(m, vec![(class.to_string(), 1)], "{class} {kind} sign {sign}: {m:?}");
                        } else {
                            assert!(m.is_empty(), "{class} {kind} sign {sign} just inside: {m:?}");
                        }
                    }
                }
            }
        }
    }

    #[test]
    fn one_leakage_state_and_one_pin_and_one_sense_fail_alone() {
        let r = synthetic();
        let lib = written(&r, &[]);
        // Leakage: relative term on a 1 nA state, absolute term on a 1 pA one,
        // just past and just inside, the direct value above and below.
        for (k, rel) in [(3usize, true), (0, false)] {
            for sign in [1.0f64, -1.0] {
                for (factor, expect_fail) in [(1.02, true), (0.98, false)] {
                    let mut d = r.clone();
                    let i = d.leakage[k].current;
                    let delta = if rel { 0.05 * factor * i / (1.0 - 0.05 * factor * sign) } else { factor * 1e-12 };
                    d.leakage[k].current = i + sign * delta;
                    let m = misses(&lib, &d, &[]);
                    if expect_fail {
                        assert_eq!(m, vec![("leakage".to_string(), 1)], "state {k} sign {sign}: {m:?}");
                    } else {
                        assert!(m.is_empty(), "state {k} sign {sign} just inside: {m:?}");
                    }
                }
            }
        }
        let mut d = r.clone();
        d.pin_caps[1].fall *= 1.06;
        assert_eq!(misses(&lib, &d, &[]), vec![("pin_capacitance".to_string(), 1)], "fall_capacitance misses; the mean moves 3 %, within 5 %");
        let mut d = r.clone();
        d.arcs[0].out_after_input_rise = 1.8;
        d.arcs[0].out_after_input_fall = 0.0;
        assert_eq!(misses(&lib, &d, &[]), vec![("timing_sense".to_string(), 1)]);
    }

    #[test]
    fn left_out_entries_are_not_written_nor_judged() {
        let r = synthetic();
        let ex = vec![
            Exclusion { cell: "nand2_1".into(), entry: super::super::unmet::Entry::Leakage("A&B".into()) },
            Exclusion { cell: "nand2_1".into(), entry: super::super::unmet::Entry::Arc("B".into()) },
        ];
        let lib = written(&r, &ex);
        assert!(lib.leakage_power.iter().all(|l| l.when.as_deref() != Some("A&B")));
        assert!(lib.cell_leakage_power.is_none(), "cell_leakage_power averages every state");
        assert!(lib.pin("Y").unwrap().timing.iter().all(|t| t.related_pin != "B"));
        let mut d = r.clone();
        d.leakage[3].current *= 2.0;
        d.arcs[1].cell_rise.values[3][3] *= 2.0;
        assert!(misses(&lib, &d, &ex).is_empty(), "left-out entries are reported, not judged");
        // ... but a written entry still is.
        d.arcs[0].cell_rise.values[3][3] *= 2.0;
        assert_eq!(misses(&lib, &d, &ex), vec![("cell_rise".to_string(), 1)]);
    }

    #[test]
    fn worst_by_quantity_in_both_orders() {
        use super::super::independent::{Finding, Verdict as V};
        let f = |q: &str, e: Option<f64>| Finding { pin: "A".into(), quantity: q.into(), point: None, liberty: None, independent: 1.0, error: e, limit: 1.0, verdict: V::Pass, reason: String::new() };
        let a = vec![f("cell_rise", Some(0.2)), f("cell_rise", Some(-0.7)), f("rise_power", Some(0.1))];
        let mut b = a.clone();
        b.reverse();
        for v in [a, b] {
            let w = worst_by_quantity(&v);
            let cr = w.iter().find(|(q, _)| q == "cell_rise").unwrap().1;
            assert!((cr - 0.7).abs() < 1e-12, "{w:?}");
        }
        assert!(worst_by_quantity(&[f("x", None)])[0].1.is_infinite());
    }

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

    #[test]
    fn kit_gate_fails_when_one_cell_misses_one_term() {
        let ok = |c: &str| (c.to_string(), 0.2, 0.3);
        assert!(kit_cells_pass(&[ok("a"), ok("b"), ok("c")]));
        for (d, p) in [(0.2501, 0.3), (0.2, 0.4001)] {
            for k in 0..3 {
                let mut v = vec![ok("a"), ok("b"), ok("c")];
                v[k] = ("x".into(), d, p);
                assert!(!kit_cells_pass(&v), "cell {k} with medians {d} {p}");
            }
        }
        assert!(!kit_cells_pass(&[]), "no cell compared is not a pass");
    }

    #[test]
    fn kit_median_limits_just_inside_and_just_past() {
        assert!(kit_verdict(0.2499, 0.3999) == (true, true));
        assert!(kit_verdict(0.2501, 0.3999) == (false, true));
        assert!(kit_verdict(0.2499, 0.4001) == (true, false));
        assert!(kit_verdict(f64::NAN, 0.1) == (false, true), "an undecided median is a miss");
    }

    #[test]
    fn gates_that_cannot_read_their_input_fail() {
        let d = std::env::temp_dir().join(format!("irsmith-gates-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(d.join("out/results")).unwrap();
        let paths = Paths::new(Path::new(env!("CARGO_MANIFEST_DIR")), &d.join("out"), &d.join("cache"));
        let kit = Kit::locate("sky130A").unwrap();
        for g in ["holdout", "corners", "kit", "liberty", "synth", "path"] {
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
        let _ = std::fs::remove_dir_all(&d);
    }
}
