//! The sign-off gates run by `irsmith check`. Each gate writes its report to
//! <out>/reports/<gate>.txt and gives a verdict; a gate that cannot run (a
//! missing tool, file or result) fails, it is never a pass or a skip.
use super::compare::{histogram, judge, median, rel_error, Item, Limit, Verdict};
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

pub const GATES: [&str; 8] = ["netlists", "cache", "liberty", "synth", "holdout", "corners", "kit", "path"];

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
    Ok(match class {
        "cell_rise" => &a.cell_rise,
        "cell_fall" => &a.cell_fall,
        "rise_transition" => &a.rise_transition,
        "fall_transition" => &a.fall_transition,
        "rise_power" => &a.rise_power,
        "fall_power" => &a.fall_power,
        _ => return Err(format!("unknown table class {class}")),
    })
}

/// Items comparing a written-and-read-back Liberty cell with direct results,
/// by class name (table classes, leakage, pin_capacitance).
pub fn cell_items(def: &CellDef, lib: &Cell, direct: &CellResult, tag: &str) -> Result<Vec<(String, Vec<Item>)>, String> {
    let mut out = Vec::new();
    for (class, _) in TABLE_CLASSES {
        let mut items = Vec::new();
        for pin in def.inputs {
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
    for pin in def.inputs {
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
    for l in &direct.leakage {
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
pub fn written_cell(model: &CellModel, x: &crate::point::Coded, header: &liberty::Header, root: &Path, dir: &Path) -> Result<Cell, String> {
    let def = cells::find(&model.cell).ok_or_else(|| format!("unknown cell {}", model.cell))?;
    let netlist = crate::deck::Netlist::read(&def.netlist_path(root))?;
    let r = model.predict(x);
    let lib = liberty_out::cell_library(&format!("irsmith_{}", def.name), def, &r, header, liberty_out::gate_area(&netlist));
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
    let (_, header) = liberty::read_library(&kit.liberty_tt).map_err(|e| e.to_string())?;
    let mut report = String::new();
    let _ = writeln!(report, "{title}: predicted Liberty (written, read back) against direct ngspice runs at {} results", direct.len());
    let _ = writeln!(report, "limits (the specification's): delay and transition 5 % or 2 ps; internal energy 5 % or 1 fJ; leakage 5 % or 1 pA; pin capacitance 5 %");
    let mut pass = true;
    let mut missed_cells = Vec::new();
    for m in &models {
        let def = cells::find(&m.cell).ok_or_else(|| format!("unknown cell {}", m.cell))?;
        let runs: Vec<&CellResult> = direct.iter().filter(|r| r.cell == m.cell).collect();
        if runs.is_empty() {
            return Err(format!("{title}: no direct runs of cell {}", m.cell));
        }
        let mut by_class: Vec<(String, Vec<Item>)> = Vec::new();
        for (k, r) in runs.iter().enumerate() {
            let dir = paths.out.join("check").join(set).join(format!("{}-{k:02}", m.cell));
            let cell = written_cell(m, &r.point, &header, &paths.root, &dir)?;
            for (class, items) in cell_items(def, &cell, r, &format!("point {k:02}"))? {
                match by_class.iter_mut().find(|(c, _)| *c == class) {
                    Some(slot) => slot.1.extend(items),
                    None => by_class.push((class, items)),
                }
            }
        }
        let mut cell_pass = true;
        let _ = writeln!(report, "\ncell {} ({} points)", m.cell, runs.len());
        for (class, items) in &by_class {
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
            let ratios: Vec<f64> = items.iter().map(|it| it.error() / limit.allowed(it.reference)).collect();
            for line in histogram(&format!("{} {class}", m.cell), &ratios).lines() {
                let _ = writeln!(report, "    {line}");
            }
            for f in v.failures.iter().take(5) {
                let _ = writeln!(report, "    miss: {f}");
            }
            cell_pass &= v.pass();
        }
        if !cell_pass {
            missed_cells.push(m.cell.clone());
        }
        pass &= cell_pass;
    }
    if !missed_cells.is_empty() {
        let _ = writeln!(report, "\ncells whose surrogate misses: {}", missed_cells.join(", "));
    }
    Ok(Outcome { gate: set.to_string(), pass, report })
}

/// Kit agreement at the nominal point: median relative error per cell over
/// its delay tables and over its power tables against the shipped tt tables.
pub fn kit_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    let models = read_models(&paths.model())?;
    let (kit_lib, kit_header) = liberty::read_library(&kit.liberty_tt).map_err(|e| e.to_string())?;
    let mut report = String::from("kit agreement at the nominal point: predicted Liberty against the shipped sky130_fd_sc_hd tt tables\n");
    let _ = writeln!(report, "limits (the specification's, plain netlists): median error over a cell's delay tables <= {:.0} %, over its power tables <= {:.0} %", 100.0 * KIT_DELAY_MEDIAN, 100.0 * KIT_POWER_MEDIAN);
    let mut pass = true;
    for m in &models {
        let def = cells::find(&m.cell).ok_or_else(|| format!("unknown cell {}", m.cell))?;
        let dir = paths.out.join("check").join("kit");
        let ours = written_cell(m, &crate::point::Coded::NOMINAL, &kit_header, &paths.root, &dir)?;
        let theirs = liberty::read_cell(&kit_lib, &kit_header, def.kit_name).map_err(|e| e.to_string())?;
        let (v, t) = kit_medians(def, &ours, &theirs, &mut report)?;
        let dp = v <= KIT_DELAY_MEDIAN;
        let pp = t <= KIT_POWER_MEDIAN;
        let _ = writeln!(report, "cell {}: delay tables median {:.1} % ({}), power tables median {:.1} % ({})", m.cell, 100.0 * v, if dp { "PASS" } else { "MISS" }, 100.0 * t, if pp { "PASS" } else { "MISS" });
        pass &= dp && pp;
    }
    Ok(Outcome { gate: "kit".into(), pass, report })
}

/// Median relative errors (delay tables, power tables) of `ours` against
/// `theirs`, read by table lookup at our grid points; per-class medians are
/// written to `report`.
pub fn kit_medians(def: &CellDef, ours: &Cell, theirs: &Cell, report: &mut String) -> Result<(f64, f64), String> {
    let mut delay = Vec::new();
    let mut power = Vec::new();
    for (class, _) in TABLE_CLASSES {
        let mut cls = Vec::new();
        for pin in def.inputs {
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
    Ok(Outcome { gate: "path".into(), pass: r.pass, report: r.summary() })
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

pub fn run_one(paths: &Paths, kit: &Kit, gate: &str) -> Outcome {
    let r = match gate {
        "netlists" => netlists_gate(paths, kit),
        "cache" => cache_gate(paths, kit),
        "liberty" => liberty_gate(paths),
        "synth" => synth_gate(paths),
        "holdout" => accuracy_gate(paths, kit, "holdout", "held-out accuracy"),
        "corners" => accuracy_gate(paths, kit, "corners", "cross-term corners"),
        "kit" => kit_gate(paths, kit),
        "path" => path_gate(paths),
        other => Err(format!("unknown gate '{other}' (known: {})", GATES.join(", "))),
    };
    match r {
        Ok(o) => o,
        Err(e) => Outcome { gate: gate.to_string(), pass: false, report: format!("gate {gate} could not run: {e}\n") },
    }
}

pub fn run_gates(paths: &Paths, kit: &str, gate: &str, _jobs: usize) -> Result<(), String> {
    let kit = Kit::locate(kit)?;
    let list: Vec<&str> = if gate == "all" { GATES.to_vec() } else { vec![gate] };
    let mut failed = Vec::new();
    for g in &list {
        let o = run_one(paths, &kit, g);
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
