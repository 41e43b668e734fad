//! The held-out and corner accuracy gates: predicted Liberty, written and
//! read back, against direct ngspice runs, entry by entry.
use super::compare::{histogram, judge, rel_error, Item, Limit, Verdict};
use super::unmet::{arc_left_out, leakage_left_out, read_exclusions, Exclusion};
use crate::cells::{self, CellDef};
use crate::deck::Kit;
use crate::flow::{self, read_models, read_results, Paths};
use crate::liberty::{self, Cell};
use crate::predict::liberty_out;
use crate::predict::model::CellModel;
use crate::sim::result::CellResult;
use std::fmt::Write;
use std::path::Path;
use super::gates::*;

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
        let sim_sense = simulated_sense(a, direct.vdd);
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

/// The sense an arc simulated, from its settled output after the input
/// rose and after it fell: -1 negative_unate, +1 positive_unate, 0 when the
/// output moved by less than half the supply either way (non_unate here).
pub fn simulated_sense(a: &crate::sim::result::ArcResult, vdd: f64) -> f64 {
    let swing = a.out_after_input_rise - a.out_after_input_fall;
    if swing < -0.5 * vdd {
        -1.0
    } else if swing > 0.5 * vdd {
        1.0
    } else {
        0.0
    }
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

/// Test fixtures shared by the gate tests.
#[cfg(test)]
pub(crate) mod fixtures {
    use super::*;
    use crate::sim::result::{ArcResult, Leakage, PinCap};
    use crate::table::Table;

    pub fn header() -> liberty::Header {
        let kit = Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
        liberty::read_library(&kit.liberty_tt).unwrap().1
    }

    /// A nand2_1 result whose table corners all differ.
    pub fn synthetic() -> CellResult {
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
            rise_vpb_energy: None,
            fall_vpb_energy: None,
            out_after_input_rise: 0.0,
            out_after_input_fall: 1.8,
        };
        CellResult {
            cell: "nand2_1".into(),
            point: crate::point::Coded::NOMINAL,
            vdd: 1.8,
            arcs: vec![arc("A", 1.0), arc("B", 1.3)],
            pin_caps: vec![PinCap { pin: "A".into(), rise: 2.4e-15, fall: 2.3e-15 }, PinCap { pin: "B".into(), rise: 2.5e-15, fall: 2.2e-15 }],
            leakage: ["!A&!B", "!A&B", "A&!B", "A&B"].iter().enumerate().map(|(k, w)| Leakage { when: w.to_string(), current: 1e-12 * 10f64.powi(k as i32), vpb: None, devices: vec![] }).collect(),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    use super::fixtures::{header, synthetic};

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

}
