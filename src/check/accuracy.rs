//! The held-out, corner and vertices accuracy gates: predicted Liberty,
//! written and read back, against direct ngspice runs, entry by entry.
use crate::validate::compare::{histogram, judge, Item, Limit, Verdict};
use crate::validate::entry::{cell_entries, cell_left_out, left_out_why, model_entries, Entry, Exclusion};
use super::unmet::{read_listed_misses, ListedMiss};
use crate::validate::{check_direct_points, class_limit, entry_items, worst, Judged, CLASSES};
use crate::validate::verdicts::read_model_and_verdicts;
use crate::cells::{self, CellDef};
use crate::deck::Kit;
use crate::flow::{self, read_results, Paths};
use crate::liberty::{self, Cell};
use crate::sim::result::CellResult;
use std::fmt::Write;
use super::gates::*;
use crate::validate::written::{input_power_group, output_power_group, timing_group, written_cell, written_constraint};

/// Items comparing a written-and-read-back Liberty cell with direct results,
/// by class (validate::CLASSES, in order), over every entry of the
/// cell that `ex` does not leave out.
pub fn cell_items(def: &CellDef, lib: &Cell, direct: &CellResult, direct_cons: Option<&crate::sim::constraint::CellConstraints>, tag: &str, ex: &[Exclusion]) -> Result<Vec<(String, Vec<Item>)>, String> {
    let mut out: Vec<(String, Vec<Item>)> = CLASSES.iter().map(|c| (c.to_string(), Vec::new())).collect();
    for e in cell_entries(def) {
        if ex.contains(&Exclusion { cell: def.name.to_string(), entry: e.clone() }) {
            continue;
        }
        for j in entry_items(def, lib, direct, direct_cons, &e, tag)? {
            out.iter_mut().find(|(c, _)| c == j.class).expect("known class").1.push(j.item);
        }
    }
    Ok(out)
}

/// Whether a written cell holds the group of an entry (a left-out entry
/// must not be there).
fn entry_written(def: &CellDef, c: &Cell, e: &Entry) -> bool {
    match e {
        Entry::Leakage(w) => c.cell_leakage_power.is_some() || c.leakage_power.iter().any(|l| l.when.as_deref() == Some(w.as_str())),
        Entry::Timing(l) => timing_group(c, def.output, l).is_ok(),
        Entry::InternalPower(l) => output_power_group(c, def.output, l).is_ok(),
        Entry::InputPower(l) => input_power_group(c, l).is_ok(),
        Entry::PinCapacitance(_) => true,
        Entry::Constraint(l) => written_constraint(c, l).is_ok(),
    }
}

/// A left-out entry must be absent from the written cell: a writer that
/// ignored the exclusion is an error naming the entry and the point.
fn not_written(def: &CellDef, written: &Cell, e: &Entry, at: &str) -> Result<(), String> {
    if entry_written(def, written, e) {
        return Err(format!("cell {} {e}: written at {at} although its verdict misses", def.name));
    }
    Ok(())
}

/// The folder under <out> where the accuracy gate of a verdict set (the
/// gate named like the set, VERDICT_SETS) writes the predicted Liberty it
/// reads back, one folder per cell and point (<cell>-<k>/, with
/// nothing-left-out/ under it where an entry is left out): <out>/check/<set>.
/// The liberty gate names these copies from here (written_libs).
pub fn copies_dir(paths: &Paths, set: &str) -> std::path::PathBuf {
    paths.out.join("check").join(set)
}

/// The title of the accuracy gate of a verdict set, for its report's first
/// line; None for a name that is not a verdict set.
pub fn accuracy_title(set: &str) -> Option<&'static str> {
    match set {
        "holdout" => Some("held-out accuracy"),
        "corners" => Some("cross-term corners"),
        "vertices" => Some("the ends of the range (the 64 vertices of the coded box)"),
        _ => None,
    }
}

/// Compare predictions (through written Liberty) with direct runs at the
/// points of a result set, per cell and class. What is written follows the
/// verdicts (out/verdicts.json, checked against model.json): an entry whose
/// verdict misses is left out, measured here with nothing left out and
/// reported with its error; a left-out entry that misses at these points
/// and is not on UNMET.md's list fails the gate. Every cell of the cell set
/// must be modelled and every class must have a written item judged.
pub fn accuracy_gate(paths: &Paths, kit: &Kit, set: &str, title: &str) -> Result<Outcome, String> {
    let (models, verdicts) = read_model_and_verdicts(paths)?;
    // The cells judged: the model's sample (every cell of cells/, or the
    // CI sample), which the model must hold exactly.
    let (mf, _) = flow::read_model_file(&paths.model())?;
    let scope = mf.header.sample;
    let scope_defs = scope.cells()?;
    let not_modelled = scope.nominal_only()?;
    let missed = verdicts.exclusions()?;
    let listed: Vec<ListedMiss> = read_listed_misses(&paths.root)?;
    let direct = read_results(&paths.results(set))?;
    let declared = flow::point_set(set)?;
    let direct_cons = flow::set_constraints(paths, &scope_defs, set)?;
    let (_, header) = liberty::read_library(&kit.liberty_tt).map_err(|e| e.to_string())?;
    let mut report = String::new();
    let _ = writeln!(report, "{title}: predicted Liberty (written, read back) against direct ngspice runs at {} results", direct.len());
    let limits_read_back = {
        use crate::limits::{DELAY_LIMIT, ENERGY_LIMIT, LEAKAGE_LIMIT, PIN_CAP_LIMIT};
        use crate::units::{limit_terms, CAPACITANCE, CURRENT, ENERGY, TIME};
        let terms = [("delay", DELAY_LIMIT, TIME), ("internal energy", ENERGY_LIMIT, ENERGY), ("leakage", LEAKAGE_LIMIT, CURRENT), ("pin capacitance", PIN_CAP_LIMIT, CAPACITANCE)].map(|(n, l, u)| (n, l, limit_terms(l, u)));
        let _ = writeln!(report, "limits: the specification's delay {} (also applied here to transitions), internal energy {}, leakage {}; its {} applied to pin capacitance; timing_sense exact", terms[0].2, terms[1].2, terms[2].2, terms[3].2);
        // Each limit as printed, read back against the specification's.
        let mut r = crate::readback::Readback::new("this report's limits line");
        for (name, limit, text) in &terms {
            crate::readback::limit_terms(&mut r, "limits", name, text, *limit)?;
        }
        r
    };
    if !limits_read_back.pass() {
        report.push_str(&limits_read_back.report("crate::limits"));
    }
    let _ = writeln!(report, "left out: the {} entries whose verdict misses (out/verdicts.json, model sha256 {}); each is measured here as predicted with nothing left out; one that misses here and is not on UNMET.md's list fails the gate", missed.len(), verdicts.model_sha256);
    let names: Vec<&str> = scope_defs.iter().map(|c| c.name).collect();
    if !not_modelled.is_empty() {
        let _ = writeln!(report, "sample '{}': the model holds {}; not judged on this run (characterised at the nominal point only): {}", scope.name(), names.join(", "), not_modelled.join(", "));
    }
    if let Err(e) = check_direct_points(set, &declared, &direct, &names) {
        let _ = writeln!(report, "MISS direct runs: {e}");
        return Ok(Outcome { gate: set.to_string(), pass: false, report });
    }
    let _ = writeln!(
        report,
        "direct runs: exactly the {} declared {set} points for each of {}{}",
        declared.len(),
        names.join(", "),
        if set == "holdout" { "; none is a training or selection point" } else { "" }
    );
    if let Some(m) = models.iter().find(|m| cells::find(&m.cell).is_none()) {
        return Err(format!("model of unknown cell {}", m.cell));
    }
    let mut pass = true;
    let mut missed_cells = Vec::new();
    let mut all_ratios: Vec<(String, Vec<f64>)> = CLASSES.iter().map(|c| (c.to_string(), Vec::new())).collect();
    // The classes of the left-out entries, each measured above with nothing
    // left out: a class none of whose items is written is still judged.
    let mut left_out_classes: Vec<&'static str> = Vec::new();
    // The classes the modelled cells' entries have: each must be judged.
    let mut expected_classes: Vec<&'static str> = Vec::new();
    for def in &scope_defs {
        if let Some(m) = models.iter().find(|m| m.cell == def.name) {
            for e in model_entries(def, m)? {
                for c in entry_classes(&e) {
                    if !expected_classes.contains(&c) {
                        expected_classes.push(c);
                    }
                }
            }
        }
    }
    for def in scope_defs.iter().copied() {
        let Some(m) = models.iter().find(|m| m.cell == def.name) else {
            let _ = writeln!(report, "
MISS cell {}: no model in model.json, nothing judged", def.name);
            pass = false;
            missed_cells.push(def.name.to_string());
            continue;
        };
        let entries = model_entries(def, m)?;
        let cell_ex: Vec<Exclusion> = missed.iter().filter(|e| e.cell == def.name).cloned().collect();
        let mut by_class: Vec<(String, Vec<Item>)> = CLASSES.iter().map(|c| (c.to_string(), Vec::new())).collect();
        let mut left_out: Vec<(Entry, Vec<Judged>)> = Vec::new();
        for (k, p) in declared.iter().enumerate() {
            let r = direct.iter().find(|r| r.cell == def.name && crate::doe::same_point(&r.point, &p.point)).expect("checked above");
            // At the nominal point the prediction is the characterised run:
            // nothing is left out there.
            let ex = if r.point == crate::point::Coded::NOMINAL { Vec::new() } else { cell_ex.clone() };
            let dir = copies_dir(paths, set).join(format!("{}-{k:02}", def.name));
            let written = if cell_left_out(&ex, def.name) { None } else { Some(written_cell(m, &r.point, &header, &dir, &ex)?) };
            let full = if ex.is_empty() { None } else { Some(written_cell(m, &r.point, &header, &dir.join("nothing-left-out"), &[])?) };
            let dc = if def.latch.is_some() { Some(crate::validate::direct_constraints(set, &direct_cons, def.name, &r.point)?) } else { None };
            for e in &entries {
                let is_out = written.is_none() || left_out_why(&ex, def.name, e).is_some();
                if is_out {
                    if let Some(w) = &written {
                        not_written(def, w, e, &p.name)?;
                    }
                    let items = entry_items(def, full.as_ref().expect("something is left out"), r, dc, e, &p.name)?;
                    match left_out.iter_mut().find(|(x, _)| x == e) {
                        Some(slot) => slot.1.extend(items),
                        None => left_out.push((e.clone(), items)),
                    }
                } else {
                    for j in entry_items(def, written.as_ref().expect("written"), r, dc, e, &p.name)? {
                        by_class.iter_mut().find(|(c, _)| c == j.class).expect("known class").1.push(j.item);
                    }
                }
            }
        }
        let mut cell_pass = true;
        let _ = writeln!(report, "\ncell {} ({} points)", m.cell, declared.len());
        for (class, items) in &by_class {
            if items.is_empty() {
                let _ = writeln!(report, "  {class:<16} none written: every entry of it is left out (below)");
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
            all_ratios.iter_mut().find(|(c, _)| c == class).expect("known class").1.extend(ratios.iter().copied());
            for f in v.failures.iter().take(5) {
                let _ = writeln!(report, "    miss: {f}");
            }
            cell_pass &= v.pass();
        }
        for (entry, items) in &left_out {
            left_out_classes.extend(items.iter().map(|j| j.class));
            let (w, _) = worst(items.iter().map(|j| (j, ())))?.ok_or_else(|| format!("{title} {} {entry}: nothing measured", m.cell))?;
            let past = items.iter().filter(|j| j.misses()).count();
            let ratio = if w.ratio().is_finite() { format!("{:.3}", w.ratio()) } else { "infinite".into() };
            let what = format!("{} {entry}: worst error {:.3e} (allowed {:.3e}, ratio {ratio}) at {}; {past} of {} items past the limit", m.cell, w.item.error(), w.allowed(), w.item.label, items.len());
            let ex = Exclusion { cell: m.cell.clone(), entry: entry.clone() };
            let row = listed.iter().find(|l| l.exclusion == ex);
            let why = left_out_why(&cell_ex, &m.cell, entry).ok_or_else(|| format!("{title} {} {entry}: measured as left out, but nothing leaves it out", m.cell))?;
            // A listed row states the entry's worst error over every point
            // its verdict judged, these among them: a ratio measured here
            // past the row's, beyond its printed digits, is a value the list
            // does not account for (the model or the writer changed since).
            let bound = row.map(|l| listed_bound(l));
            let over = bound.filter(|b| w.ratio() > *b);
            if let (Some(l), Some(b)) = (row, over) {
                let _ = writeln!(report, "  MISS left out ({why}), listed on UNMET.md line {} at ratio at most {b:.4}, measured here past it: {what}", l.line);
                for line in tables_past(&m.cell, entry, items, b)? {
                    let _ = writeln!(report, "    {line}");
                }
                cell_pass = false;
            } else if past == 0 {
                let _ = writeln!(report, "  left out ({why}): {what}; within the limits at these points");
            } else if row.is_some() {
                let _ = writeln!(report, "  left out ({why}), listed on UNMET.md: {what}");
            } else {
                let _ = writeln!(report, "  MISS left out ({why}), not on UNMET.md: {what}");
                for line in table_misses(&m.cell, entry, items)? {
                    let _ = writeln!(report, "    {line}");
                }
                cell_pass = false;
            }
        }
        if !cell_pass {
            missed_cells.push(m.cell.clone());
        }
        pass &= cell_pass;
    }
    let _ = writeln!(report, "\nerror histograms per arc class, every cell and point (written entries)");
    for (class, ratios) in &all_ratios {
        if ratios.is_empty() {
            if left_out_classes.contains(&class.as_str()) {
                let _ = writeln!(report, "  {class}: none written, every entry of it is left out; measured above with nothing left out");
            } else if !expected_classes.contains(&class.as_str()) {
                let _ = writeln!(report, "  {class}: no entry of the cells judged here ({}) is of this class", names.join(", "));
            } else {
                let _ = writeln!(report, "  MISS {class}: no written item judged at any cell or point");
                pass = false;
            }
            continue;
        }
        for line in histogram(class, ratios).lines() {
            let _ = writeln!(report, "  {line}");
        }
    }
    // The same ratios drawn beside the text form: a panel per class the
    // cells judged have (or that holds a value).
    let drawn: Vec<(String, Vec<f64>)> = all_ratios.iter().filter(|(c, r)| !r.is_empty() || expected_classes.contains(&c.as_str())).cloned().collect();
    let svg_path = paths.gate_file(&format!("{set}-histograms.svg"))?;
    let svg = crate::plot::histogram::histogram_svg(&format!("{title}: error histograms per arc class"), &drawn, 1.0).map_err(|e| format!("{}: {e}", svg_path.display()))?;
    flow::write_atomic(&svg_path, &svg).map_err(|e| format!("{}: {e}", svg_path.display()))?;
    let _ = writeln!(report, "  the same histograms as SVG: {}", svg_path.display());
    if !missed_cells.is_empty() {
        let _ = writeln!(report, "\ncells with a miss that fails the gate: {}", missed_cells.join(", "));
    }
    Ok(Outcome { gate: set.to_string(), pass: pass && limits_read_back.pass(), report })
}

/// The greatest ratio a listed row allows a measurement to print as: its
/// ratio plus half a unit of its last printed digit; a row that writes
/// `infinite` (validate::listed's None) bounds nothing.
pub fn listed_bound(l: &ListedMiss) -> f64 {
    match l.figure.ratio {
        Some(p) => p.value + p.half_step() * (1.0 + 1e-9),
        None => f64::INFINITY,
    }
}

/// One MISS line per table of a left-out entry that has an item past its
/// limit, in the order the tables were judged: the cell, the entry (arc or
/// pin, with its `when`), the table, then the table's worst error against
/// its allowed error and their ratio, where, and how many items are past.
/// The entry's own line gives the worst over all its tables; these name
/// each table a fault moved (a planted fault's row begins with one).
pub fn table_misses(cell: &str, entry: &Entry, items: &[Judged]) -> Result<Vec<String>, String> {
    tables_past(cell, entry, items, 1.0)
}

/// The lines of [`table_misses`] for the tables whose worst error /
/// allowed ratio is past `bound`: 1, past the specification's limit; a
/// listed left-out entry's row bound, past what UNMET.md gives for it.
pub fn tables_past(cell: &str, entry: &Entry, items: &[Judged], bound: f64) -> Result<Vec<String>, String> {
    let mut tables: Vec<&'static str> = Vec::new();
    for j in items {
        if !tables.contains(&j.table) {
            tables.push(j.table);
        }
    }
    let mut out = Vec::new();
    for t in tables {
        let of_t: Vec<&Judged> = items.iter().filter(|j| j.table == t).collect();
        // The worst first: a value that is not a number is an error here,
        // never a table without a line.
        let (w, _) = worst(of_t.iter().map(|j| (*j, ())))?.expect("a table has an item");
        if !(w.ratio() > bound) {
            continue;
        }
        let past = of_t.iter().filter(|j| j.misses()).count();
        let ratio = if w.ratio().is_finite() { format!("{:.3}", w.ratio()) } else { "infinite".into() };
        out.push(format!("MISS {cell} {entry}, table {t}: worst error {:.3e} (allowed {:.3e}, ratio {ratio}) at {}; {past} of {} items past the limit", w.item.error(), w.allowed(), w.item.label, of_t.len()));
    }
    Ok(out)
}

/// The verdict classes (validate::CLASSES) an entry's items fall in.
pub fn entry_classes(e: &Entry) -> Vec<&'static str> {
    match e {
        Entry::Leakage(_) => vec!["leakage"],
        Entry::Timing(_) => vec!["cell_rise", "cell_fall", "rise_transition", "fall_transition", "timing_sense"],
        Entry::InternalPower(_) => vec!["rise_power", "fall_power"],
        Entry::PinCapacitance(_) => vec!["pin_capacitance"],
        Entry::InputPower(_) => vec!["input_rise_power", "input_fall_power"],
        Entry::Constraint(c) => crate::validate::entry::CONSTRAINT_ENTRY_TYPES.iter().copied().filter(|t| c.ends_with(t)).collect(),
    }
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::predict::liberty_out;
    use crate::predict::model::CellModel;
    use crate::validate::entry::Entry;
    use crate::validate::fixtures::{self, gate_case, gate_case_with, header, models, synthetic};
    use crate::validate::written::result_table;

    fn written(r: &CellResult, ex: &[Exclusion]) -> Cell {
        let def = cells::find("nand2_1").unwrap();
        let lib = liberty_out::cell_library("t", def, r, &header(), Some(1.0), ex);
        let (g, h) = liberty::parse_library(&lib.to_string(), "synthetic").unwrap();
        liberty::read_cell(&g, &h, "nand2_1").unwrap()
    }

    /// Judge every class; return (class, failures) for the classes that fail.
    fn misses(lib: &Cell, direct: &CellResult, ex: &[Exclusion]) -> Vec<(String, usize)> {
        let def = cells::find("nand2_1").unwrap();
        cell_items(def, lib, direct, None, "t", ex)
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
    /// limit: for every table class the relative term (at its largest
    /// value) and the absolute term (at its smallest), the direct value
    /// above and below the written one.
    #[test]
    fn one_point_just_past_its_limit_fails_only_its_class() {
        let r = synthetic();
        let lib = written(&r, &[]);
        for (class, abs) in [("cell_rise", 2e-12), ("cell_fall", 2e-12), ("rise_transition", 2e-12), ("fall_transition", 2e-12), ("rise_power", 1e-15), ("fall_power", 1e-15)] {
            let t0 = result_table(&r, class, "B when A").unwrap().clone();
            let pts: Vec<(usize, usize, f64)> = t0.iter_points().collect();
            let big = pts.iter().cloned().fold(pts[0], |a, b| if b.2.abs() > a.2.abs() { b } else { a });
            let small = pts.iter().cloned().fold(pts[0], |a, b| if b.2.abs() < a.2.abs() { b } else { a });
            assert!(0.05 * big.2.abs() > 1.2 * abs, "{class}: no point where the relative term rules");
            assert!(0.05 * (small.2.abs() + 1.1 * abs) < 0.8 * abs, "{class}: no point where the absolute term rules");
            for ((i, j), kind) in [((big.0, big.1), "rel"), ((small.0, small.1), "abs")] {
                for sign in [1.0f64, -1.0] {
                    for (factor, expect_fail) in [(1.01, true), (0.99, false)] {
                        let mut d = r.clone();
                        let t = match class {
                            "cell_rise" => &mut d.arcs[1].cell_rise,
                            "cell_fall" => &mut d.arcs[1].cell_fall,
                            "rise_transition" => &mut d.arcs[1].rise_transition,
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

    /// Input-pin power against ENERGY_LIMIT: one slew point of one holding
    /// vector's rise_power or fall_power moved just past (1.01) or just
    /// inside (0.99) its limit, the direct value above and below the
    /// written one, on the 1 fJ floor (a vector of a few fJ) and on the
    /// 5 % term (the other vector, written ten times larger); only that
    /// class fails, with one item.
    #[test]
    fn one_input_pin_power_point_just_past_its_limit_fails_only_its_class() {
        let mut r = synthetic();
        // nand2_1's second holding vector, B when !A, at 30 to 46 fJ.
        let ip = &mut r.input_power[1];
        for t in [&mut ip.rise_power, &mut ip.fall_power] {
            for row in t.values.iter_mut() {
                row[0] *= 10.0;
            }
        }
        let lib = written(&r, &[]);
        assert!(misses(&lib, &r, &[]).is_empty());
        for (class, name) in [("input_rise_power", "rise_power"), ("input_fall_power", "fall_power")] {
            for (k, kind) in [(0usize, "abs"), (1, "rel")] {
                let t0 = r.input_power[k].table(name).unwrap().clone();
                let pts: Vec<(usize, usize, f64)> = t0.iter_points().collect();
                // The absolute term at the smallest value of the small
                // vector, the relative term at the largest of the large one.
                let (i, _, v) = if kind == "abs" { pts.iter().cloned().fold(pts[0], |a, b| if b.2.abs() < a.2.abs() { b } else { a }) } else { pts.iter().cloned().fold(pts[0], |a, b| if b.2.abs() > a.2.abs() { b } else { a }) };
                if kind == "abs" {
                    assert!(0.05 * (v.abs() + 1.1e-15) < 0.8e-15, "{class}: the absolute term does not rule at {v:e}");
                } else {
                    assert!(0.05 * v.abs() > 1.2e-15, "{class}: the relative term does not rule at {v:e}");
                }
                for sign in [1.0f64, -1.0] {
                    for (factor, expect_fail) in [(1.01, true), (0.99, false)] {
                        let mut d = r.clone();
                        let t = if name == "rise_power" { &mut d.input_power[k].rise_power } else { &mut d.input_power[k].fall_power };
                        // Direct d = v - sign * delta, `factor` times the
                        // allowed error from the written v (see above).
                        let delta = if kind == "rel" { 0.05 * factor * v.abs() / (1.0 + 0.05 * factor * sign * v.signum()) } else { factor * 1e-15 };
                        t.values[i][0] = v - sign * delta;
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

    /// A left-out entry found in the written cell (a writer that ignored
    /// its exclusion) is an error naming it; written as the exclusion asks,
    /// it is absent. Each kind of entry, input-pin power included.
    #[test]
    fn a_left_out_entry_in_the_written_cell_is_an_error() {
        let r = synthetic();
        let def = cells::find("nand2_1").unwrap();
        for e in [Entry::InputPower("A when !B".into()), Entry::InputPower("B when !A".into()), Entry::Timing("B when A".into()), Entry::InternalPower("A when B".into()), Entry::Leakage("A&B".into())] {
            let ex = vec![Exclusion { cell: "nand2_1".into(), entry: e.clone() }];
            assert!(not_written(def, &written(&r, &ex), &e, "holdout-05").is_ok(), "{e}");
            let err = not_written(def, &written(&r, &[]), &e, "holdout-05").unwrap_err();
            assert_eq!(err, format!("cell nand2_1 {e}: written at holdout-05 although its verdict misses"));
            // The other holding vector stays written.
            if let Entry::InputPower(l) = &e {
                let other = if l == "A when !B" { "B when !A" } else { "A when !B" };
                assert!(entry_written(def, &written(&r, &ex), &Entry::InputPower(other.into())), "{other}");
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
        // Pin capacitance (5 %, no absolute term): rise and fall of pin B,
        // the direct value below and above the written one; just past fails
        // that one item (the mean moves half as far), just inside passes.
        for which in ["rise", "fall"] {
            for sign in [1.0f64, -1.0] {
                for (factor, expect_fail) in [(1.01, true), (0.99, false)] {
                    let mut d = r.clone();
                    let c = if which == "rise" { &mut d.pin_caps[1].rise } else { &mut d.pin_caps[1].fall };
                    // Written w, direct w / (1 + sign 0.05 factor): the error
                    // is 0.05 factor of the direct value.
                    *c /= 1.0 + sign * 0.05 * factor;
                    let m = misses(&lib, &d, &[]);
                    if expect_fail {
                        assert_eq!(m, vec![("pin_capacitance".to_string(), 1)], "{which} {sign}: {m:?}");
                    } else {
                        assert!(m.is_empty(), "{which} {sign} just inside: {m:?}");
                    }
                }
            }
        }
        let mut d = r.clone();
        d.arcs[0].out_after_input_rise = 1.8;
        d.arcs[0].out_after_input_fall = 0.0;
        assert_eq!(misses(&lib, &d, &[]), vec![("timing_sense".to_string(), 1)]);
    }

    /// The written table must sit on the direct run's grid: index_1,
    /// index_2 and their lengths.
    #[test]
    fn a_grid_that_differs_in_either_index_or_length_is_an_error() {
        let r = synthetic();
        let lib = written(&r, &[]);
        let def = cells::find("nand2_1").unwrap();
        assert!(cell_items(def, &lib, &r, None, "t", &[]).is_ok());
        let mut d = r.clone();
        d.arcs[0].cell_fall.index_2[6] *= 1.01;
        let e = cell_items(def, &lib, &d, None, "t", &[]).unwrap_err();
        assert!(e.contains("index_2"), "{e}");
        let mut d = r.clone();
        d.arcs[1].rise_power.index_1[0] *= 0.99;
        assert!(cell_items(def, &lib, &d, None, "t", &[]).unwrap_err().contains("index_1"));
        // One load fewer in the direct run: zip would hide it.
        let mut d = r.clone();
        d.arcs[0].cell_rise.index_2.pop();
        for row in d.arcs[0].cell_rise.values.iter_mut() {
            row.pop();
        }
        assert!(cell_items(def, &lib, &d, None, "t", &[]).unwrap_err().contains("index_2 has 7 values"));
        let mut d = r.clone();
        d.arcs[0].cell_rise.values.pop();
        d.arcs[0].cell_rise.index_1.pop();
        assert!(cell_items(def, &lib, &d, None, "t", &[]).unwrap_err().contains("index_1 has 7 values"));
    }

    #[test]
    fn left_out_entries_are_not_written_nor_judged() {
        let r = synthetic();
        let ex = vec![
            Exclusion { cell: "nand2_1".into(), entry: Entry::Leakage("A&B".into()) },
            Exclusion { cell: "nand2_1".into(), entry: Entry::Timing("B when A".into()) },
            Exclusion { cell: "nand2_1".into(), entry: Entry::InternalPower("A when B".into()) },
        ];
        let lib = written(&r, &ex);
        assert!(lib.leakage_power.iter().all(|l| l.when.as_deref() != Some("A&B")));
        assert!(lib.cell_leakage_power.is_none(), "cell_leakage_power averages every state");
        let y = lib.pin("Y").unwrap();
        assert!(y.timing.iter().all(|t| t.related_pin != "B"));
        assert!(y.timing.iter().any(|t| t.related_pin == "A"));
        assert!(y.internal_power.iter().all(|t| t.related_pin.as_deref() != Some("A")));
        assert!(y.internal_power.iter().any(|t| t.related_pin.as_deref() == Some("B")));
        let mut d = r.clone();
        d.leakage[3].current *= 2.0;
        d.arcs[1].cell_rise.values[3][3] *= 2.0;
        d.arcs[0].rise_power.values[3][3] *= 2.0;
        assert!(misses(&lib, &d, &ex).is_empty(), "left-out entries are reported, not judged");
        // ... but a written entry still is.
        d.arcs[0].cell_rise.values[3][3] *= 2.0;
        d.arcs[1].fall_power.values[3][3] *= 2.0;
        assert_eq!(misses(&lib, &d, &ex), vec![("cell_rise".to_string(), 1), ("fall_power".to_string(), 1)]);
    }

    /// A model of the CI sample: the held-out and corner gates judge its
    /// cells, name the cells not modelled, and report the latch's
    /// constraint classes as of no judged cell, not as a miss; a value of
    /// one sample cell just past its limit still fails, and a model of the
    /// sample that lacks one of its cells (or holds one more) cannot run.
    #[test]
    fn a_ci_sample_model_is_judged_on_its_cells_and_names_the_rest() {
        use crate::scope::{Scope, CI_SAMPLE};
        let sample: Vec<CellModel> = models().into_iter().filter(|m| CI_SAMPLE.contains(&m.cell.as_str())).collect();
        let none = |_: &str, _: &mut Vec<crate::sim::constraint::CellConstraints>| {};
        let c = fixtures::gate_case_scoped("ci-ok", &[], &sample, &|_, _| {}, &none, false, Scope::Ci);
        for set in crate::validate::verdicts::VERDICT_SETS {
            let o = gate(&c, set);
            assert!(o.pass, "{set}: {}", o.report);
            assert!(o.report.contains("not judged on this run") && o.report.contains("dlxtp_1") && o.report.contains("mux2i_1"), "{}", o.report);
            assert!(o.report.contains("setup_falling: no entry of the cells judged here"), "{}", o.report);
            assert!(!o.report.contains("cell dlxtp_1 ("), "{}", o.report);
        }
        // One value of xnor2_1 past the limit, the rest within.
        let plant = |s: &str, rs: &mut Vec<CellResult>| {
            if s == "holdout" {
                nudge(rs, "xnor2_1", 3, &|r| r.arcs[0].cell_rise.values[6][6] *= 1.2);
            }
        };
        let c = fixtures::gate_case_scoped("ci-miss", &[], &sample, &plant, &none, false, Scope::Ci);
        let o = gate(&c, "holdout");
        assert!(!o.pass && o.report.contains("cells with a miss that fails the gate: xnor2_1"), "{}", o.report);
        // The sample's model lacking a cell, or holding one more.
        for cells in [&sample[..2], &models()[..4]] {
            let c = fixtures::gate_case_scoped("ci-short", &[], cells, &|_, _| {}, &none, false, Scope::Ci);
            let o = gate(&c, "holdout");
            assert!(!o.pass, "{}", o.report);
        }
    }

    fn gate(c: &fixtures::GateCase, set: &str) -> Outcome {
        crate::check::gates::run_one(&c.paths, &Kit::locate("sky130A").unwrap(), set, 1)
    }

    /// Nudge one value of one run of `cell` at the `k`-th point of a set.
    fn nudge(rs: &mut [CellResult], cell: &str, k: usize, f: &dyn Fn(&mut CellResult)) {
        let r = rs.iter_mut().filter(|r| r.cell == cell).nth(k).unwrap();
        f(r);
    }

    #[test]
    fn holdout_corner_and_vertex_gates_pass_clean_runs() {
        for set in crate::validate::verdicts::VERDICT_SETS {
            let c = gate_case(&format!("clean-{set}"), &[], &models(), &|_, _| {}, false);
            let o = gate(&c, set);
            assert!(o.pass, "{}", o.report);
            assert!(!o.report.contains("MISS"), "{}", o.report);
            let svg_path = c.paths.gate_file(&format!("{set}-histograms.svg")).unwrap();
            let svg = std::fs::read_to_string(&svg_path).unwrap();
            assert!(svg.starts_with("<svg") && svg.trim_end().ends_with("</svg>") && svg.contains("cell_rise ("), "{svg}");
            assert!(o.report.contains(&format!("the same histograms as SVG: {}", svg_path.display())), "{}", o.report);
        }
    }

    /// The SVG histograms are part of the gate's output: where they cannot
    /// be written (the gates' reports folder is a file) the gate fails, naming the
    /// file.
    #[test]
    fn histograms_that_cannot_be_written_fail_the_gate() {
        let c = gate_case("svg-unwritable", &[], &models(), &|_, _| {}, false);
        let _ = std::fs::remove_dir_all(c.paths.gate_reports());
        std::fs::create_dir_all(c.paths.gate_reports().parent().unwrap()).unwrap();
        std::fs::write(c.paths.gate_reports(), "not a folder").unwrap();
        let o = gate(&c, "holdout");
        assert!(!o.pass && o.report.contains("could not run") && o.report.contains("holdout-histograms.svg"), "{}", o.report);
    }

    /// The corner gate on its own: one cell_fall item of nand3_1 at one
    /// corner just past its absolute term fails that class of that cell
    /// while every other class and cell passes; just inside passes.
    #[test]
    fn corners_gate_fails_on_one_item_just_past_its_limit() {
        for (delta, expect_pass) in [(2.02e-12, false), (1.98e-12, true)] {
            let plant = move |s: &str, rs: &mut Vec<CellResult>| {
                if s == "corners" {
                    nudge(rs, "nand3_1", 2, &|r| r.arcs[1].cell_fall.values[0][0] -= delta);
                }
            };
            let c = gate_case(&format!("corner-{expect_pass}"), &[], &models(), &plant, false);
            let o = gate(&c, "corners");
            assert_eq!(o.pass, expect_pass, "{}", o.report);
            if !expect_pass {
                let miss: Vec<&str> = o.report.lines().filter(|l| l.contains("MISS")).collect();
                assert_eq!(miss.len(), 1, "{}", o.report);
                assert!(miss[0].contains("cell_fall        MISS") && miss[0].contains("corner-02 nand3_1 B when A&C->Y cell_fall (0,0)"), "{}", miss[0]);
                assert!(o.report.contains("cells with a miss that fails the gate: nand3_1"));
            }
            // The held-out gate does not see it.
            assert!(gate(&c, "holdout").pass);
        }
    }

    /// The vertices gate on its own, at vertex 41 (x1, x3 and x6 high): one
    /// item just past its limit fails that class of that cell while every
    /// other item, class and cell passes; just inside passes. Each side of
    /// the direct value and each term of the limit: nand3_1's cell_fall at
    /// (0,0), small, under the 2 ps floor; its cell_rise at (6,6), large,
    /// under 5 % of the direct value (the planted error moves the direct
    /// value, so the relative limit is 0.05 |v0 + e|).
    #[test]
    fn vertices_gate_fails_on_one_item_just_past_its_limit() {
        let k = 41;
        let base = {
            let mut v = fixtures::runs_at(&models(), &flow::point_set("vertices").unwrap());
            v.retain(|r| r.cell == "nand3_1");
            (v[k].arcs[1].cell_fall.values[0][0], v[k].arcs[1].cell_rise.values[6][6])
        };
        assert!(0.05 * base.0.abs() < 2e-12 && 0.05 * base.1.abs() > 2e-12 && base.1 > 0.0, "{base:?}");
        for (table, sign, past) in [("cell_fall", 1.0, true), ("cell_fall", -1.0, true), ("cell_fall", 1.0, false), ("cell_fall", -1.0, false), ("cell_rise", 1.0, true), ("cell_rise", -1.0, true), ("cell_rise", 1.0, false), ("cell_rise", -1.0, false)] {
            let f = if past { 1.01 } else { 0.99 };
            // The error e (direct moved by e from the prediction, which is the
            // fixture's clean value) at f times the limit it gives.
            let e = if table == "cell_fall" { sign * f * 2e-12 } else { sign * f * 0.05 * base.1 / (1.0 - 0.05 * sign * f) };
            let plant = move |s: &str, rs: &mut Vec<CellResult>| {
                if s == "vertices" {
                    nudge(rs, "nand3_1", k, &|r| {
                        if table == "cell_fall" {
                            r.arcs[1].cell_fall.values[0][0] += e
                        } else {
                            r.arcs[1].cell_rise.values[6][6] += e
                        }
                    });
                }
            };
            let c = gate_case(&format!("vertex-{table}-{sign}-{past}"), &[], &models(), &plant, false);
            let o = gate(&c, "vertices");
            assert_eq!(o.pass, !past, "{table} {sign} {past}: {}", o.report);
            if past {
                let miss: Vec<&str> = o.report.lines().filter(|l| l.contains("MISS")).collect();
                assert_eq!(miss.len(), 1, "{}", o.report);
                let grid = if table == "cell_fall" { "(0,0)" } else { "(6,6)" };
                assert!(miss[0].contains(&format!("{table:<16} MISS")) && miss[0].contains(&format!("vert-41 nand3_1 B when A&C->Y {table} {grid}")), "{}", miss[0]);
                assert!(o.report.contains("cells with a miss that fails the gate: nand3_1"), "{}", o.report);
            }
            // Neither other set sees it.
            assert!(gate(&c, "holdout").pass && gate(&c, "corners").pass);
        }
    }

    /// The vertices gate's input: results that lack a vertex, hold one
    /// twice, or sit elsewhere fail it as a MISS of its direct runs; a
    /// garbled or missing results file cannot run.
    #[test]
    fn vertex_results_off_the_declared_points_fail() {
        let c = gate_case("vertex-points", &[], &models(), &|_, _| {}, false);
        let f = c.paths.results("vertices");
        let text = std::fs::read_to_string(&f).unwrap();
        assert!(gate(&c, "vertices").pass);
        let all: Vec<CellResult> = serde_json::from_str(&text).unwrap();
        let mut short = all.clone();
        let k = short.iter().position(|r| r.cell == "nand2_1").unwrap();
        short.remove(k);
        let mut moved = all.clone();
        moved[k].point.0[0] = 0.97;
        let mut twice = all.clone();
        twice[k + 1] = twice[k].clone();
        for (name, v) in [("short", short), ("moved", moved), ("twice", twice)] {
            std::fs::write(&f, serde_json::to_string(&v).unwrap()).unwrap();
            let o = gate(&c, "vertices");
            assert!(!o.pass && o.report.contains("MISS direct runs: vertices results hold"), "{name}: {}", o.report);
        }
        std::fs::write(&f, &text[..text.len() / 3]).unwrap();
        let o = gate(&c, "vertices");
        assert!(!o.pass && o.report.contains("could not run"), "{}", o.report);
        std::fs::remove_file(&f).unwrap();
        let o = gate(&c, "vertices");
        assert!(!o.pass && o.report.contains("could not run") && o.report.contains("vertices.json"), "{}", o.report);
    }

    /// A latch's constraint group whose verdict misses (one setup_falling
    /// value 3 ps past the direct run at one held-out point) is left out
    /// and measured: listed on UNMET.md the gate passes, its class written
    /// nowhere but judged in the left-out entry; not listed it fails. A
    /// value 1.9 ps off passes everywhere.
    #[test]
    fn a_left_out_constraint_group_is_measured_and_fails_unless_listed() {
        let plant = |d: f64| {
            move |s: &str, cs: &mut Vec<crate::sim::constraint::CellConstraints>| {
                if s == "holdout" {
                    cs.iter_mut().filter(|c| c.cell == "dlxtp_1").nth(3).unwrap().constraints[0].rise_constraint.values[2][2] += d;
                }
            }
        };
        let row = "| dlxtp_1 | constraint D setup_falling | 3.00 ps (1.50 x the limit) | the delay limit, 5 % or 2 ps |";
        for (listed, d, pass) in [(true, 3e-12, true), (false, 3e-12, false), (false, 1.9e-12, true)] {
            let rows: Vec<&str> = if listed { vec![row] } else { vec![] };
            let c = gate_case_with(&format!("cons-{listed}-{pass}"), &rows, &models(), &|_, _| {}, &plant(d), true);
            let o = gate(&c, "holdout");
            assert_eq!(o.pass, pass, "{listed} {d}: {}", o.report);
            if d > 2e-12 {
                assert!(o.report.contains("setup_falling: none written, every entry of it is left out"), "{}", o.report);
                assert!(!o.report.contains("MISS setup_falling: no written item"), "{}", o.report);
                assert!(o.report.contains(if listed { "left out (its verdict misses), listed on UNMET.md: dlxtp_1 constraint D setup_falling" } else { "MISS left out (its verdict misses), not on UNMET.md: dlxtp_1 constraint D setup_falling" }), "{}", o.report);
            }
        }
    }

    /// The latches' direct constraint runs are an input of the held-out and
    /// corner gates: a removed or garbled file, or one that lacks a point,
    /// fails the gate as not run, never a pass.
    #[test]
    fn a_missing_or_garbled_constraints_file_fails_the_gate() {
        for set in crate::validate::verdicts::VERDICT_SETS {
            let c = gate_case(&format!("cons-file-{set}"), &[], &models(), &|_, _| {}, false);
            let f = flow::constraints_path(&c.paths, set);
            let text = std::fs::read_to_string(&f).unwrap();
            assert!(gate(&c, set).pass);
            std::fs::remove_file(&f).unwrap();
            let o = gate(&c, set);
            assert!(!o.pass && o.report.contains("could not run") && o.report.contains(&format!("constraints_{set}.json")), "{}", o.report);
            std::fs::write(&f, &text[..text.len() / 2]).unwrap();
            let o = gate(&c, set);
            assert!(!o.pass && o.report.contains("not a constraints file"), "{}", o.report);
            let mut v: Vec<crate::sim::constraint::CellConstraints> = serde_json::from_str(&text).unwrap();
            v.pop();
            std::fs::write(&f, serde_json::to_string(&v).unwrap()).unwrap();
            let o = gate(&c, set);
            assert!(!o.pass && o.report.contains("0 constraint runs of dlxtp_1"), "{}", o.report);
        }
    }

    /// An entry whose verdict misses is left out, measured and reported; it
    /// fails the gate unless UNMET.md lists it.
    #[test]
    fn a_left_out_miss_fails_unless_listed() {
        let plant = |s: &str, rs: &mut Vec<CellResult>| {
            if s == "holdout" {
                nudge(rs, "nand2_1", 5, &|r| r.arcs[0].rise_power.values[6][6] *= 1.2);
            }
        };
        let c = gate_case("leftout", &[], &models(), &plant, true);
        let o = gate(&c, "holdout");
        assert!(!o.pass, "{}", o.report);
        assert!(o.report.contains("MISS left out (its verdict misses), not on UNMET.md: nand2_1 arc A when B internal_power: worst error"), "{}", o.report);
        // Under it, the one table moved (rise_power), with its value against
        // its limit; fall_power, within, has no line.
        let t: Vec<&str> = o.report.lines().map(str::trim_start).filter(|l| l.starts_with("MISS nand2_1 arc A when B internal_power, table ")).collect();
        assert_eq!(t.len(), 1, "{}", o.report);
        assert!(t[0].starts_with("MISS nand2_1 arc A when B internal_power, table rise_power: worst error ") && t[0].contains(" (allowed ") && t[0].contains("; 1 of "), "{}", t[0]);
        assert!(o.report.contains("rise_power       PASS"), "the written entries pass: {}", o.report);
        let c = gate_case("leftout-listed", &["| nand2_1 | arc A when B internal_power | 20.0 fJ (4.00 x the limit) | the energy limit, 5 % or 1 fJ |"], &models(), &plant, true);
        let o = gate(&c, "holdout");
        assert!(o.pass, "{}", o.report);
        assert!(o.report.contains("left out (its verdict misses), listed on UNMET.md: nand2_1 arc A when B internal_power"), "{}", o.report);
        // The corner gate measures the same entry within its limits there.
        let o = gate(&c, "corners");
        assert!(o.pass && o.report.contains("within the limits at these points"), "{}", o.report);
    }

    /// A listed left-out entry measured here past its row's ratio (beyond
    /// the row's printed digits) fails, naming the row's line and each table
    /// past it; at the row's ratio as printed, or under a row that writes
    /// `infinite`, it passes. Rows just past and just inside the bound (one
    /// unit of the last digit either side of the measured ratio).
    #[test]
    fn a_listed_miss_measured_past_its_row_fails() {
        let plant = |s: &str, rs: &mut Vec<CellResult>| {
            if s == "holdout" {
                nudge(rs, "nand2_1", 5, &|r| r.arcs[0].rise_power.values[6][6] *= 1.2);
            }
        };
        let row = |ratio: &str| format!("| nand2_1 | arc A when B internal_power | 20.0 fJ ({ratio} x the limit) | the energy limit, 5 % or 1 fJ |");
        let c = gate_case("listed-bound-inf", &["| nand2_1 | arc A when B internal_power | 20.0 fJ (infinite x the limit) | the energy limit, 5 % or 1 fJ |"], &models(), &plant, true);
        let o = gate(&c, "holdout");
        assert!(o.pass, "{}", o.report);
        // The ratio measured here, from the entry's line.
        let line = o.report.lines().find(|l| l.contains("listed on UNMET.md: nand2_1 arc A when B internal_power")).unwrap_or_else(|| panic!("{}", o.report));
        let r: f64 = line.split("ratio ").nth(1).unwrap().split(')').next().unwrap().parse().unwrap();
        assert!(r > 1.0, "{r}");
        let at = format!("{:.2}", r);
        let below = format!("{:.2}", (r * 100.0).round() / 100.0 - 0.01);
        let above = format!("{:.2}", (r * 100.0).round() / 100.0 + 0.01);
        for (ratio, pass) in [(at.as_str(), true), (above.as_str(), true), (below.as_str(), false)] {
            let c = gate_case(&format!("listed-bound-{ratio}"), &[&row(ratio)], &models(), &plant, true);
            let o = gate(&c, "holdout");
            assert_eq!(o.pass, pass, "{ratio} against {r}: {}", o.report);
            if !pass {
                assert!(o.report.contains("MISS left out (its verdict misses), listed on UNMET.md line 7 at ratio at most"), "{}", o.report);
                let t: Vec<&str> = o.report.lines().map(str::trim_start).filter(|l| l.starts_with("MISS nand2_1 arc A when B internal_power, table ")).collect();
                assert_eq!(t.len(), 1, "{}", o.report);
                assert!(t[0].starts_with("MISS nand2_1 arc A when B internal_power, table rise_power: worst error ") && t[0].contains(&format!("ratio {r:.3})")), "{}", t[0]);
            } else {
                assert!(!o.report.contains("MISS"), "{}", o.report);
            }
        }
    }

    /// The bound a row allows: its ratio plus half a unit of its last digit.
    #[test]
    fn a_rows_bound_is_its_ratio_and_half_its_last_digit() {
        let l = |t: &str| crate::check::unmet::parse_listed_misses(&format!("## Left out of the written library\n| cell | entry | measured worst error | limit |\n|---|---|---|---|\n| nand2_1 | arc A when B timing | {t} | the delay limit |\n")).unwrap().remove(0);
        assert!((listed_bound(&l("2.0 ps (1.10 x the limit)")) - 1.105).abs() < 1e-9);
        assert!((listed_bound(&l("2.0 ps (1.1 x the limit)")) - 1.15).abs() < 1e-9);
        assert!(listed_bound(&l("2.0 ps (infinite x the limit)")).is_infinite());
    }

    /// A left-out entry's table lines: one per table with an item past its
    /// limit, none for a table at its limit; each table's worst is the
    /// largest error / allowed in either order of its items; just past the
    /// limit (1.001) prints, at it (1.000) and within (0.999) does not.
    #[test]
    fn table_misses_name_each_table_past_its_limit_and_its_worst() {
        let j = |table: &'static str, label: &str, value: f64| Judged { class: table, table, grid: Some((0, 0)), index: None, item: Item::new(label, value, 100.0) };
        let e = Entry::Timing("B when A".into());
        // In units where 5 % of the reference 100 is exact (the 2 ps floor is
        // far below): cell_rise has two items past (ratios 2 and 3),
        // cell_fall one at its limit.
        let (a, b) = (j("cell_rise", "a", 110.0), j("cell_rise", "b", 115.0));
        let at = j("cell_fall", "c", 105.0);
        for items in [vec![a.clone(), b.clone(), at.clone()], vec![at.clone(), b.clone(), a.clone()]] {
            let l = table_misses("nand2_1", &e, &items).unwrap();
            assert_eq!(l, vec!["MISS nand2_1 arc B when A timing, table cell_rise: worst error 1.500e1 (allowed 5.000e0, ratio 3.000) at b; 2 of 2 items past the limit".to_string()]);
        }
        for (v, lines) in [(105.005, 1), (105.0, 0), (104.995, 0), (94.995, 1), (95.0, 0), (95.005, 0)] {
            let l = table_misses("nand2_1", &e, &[j("cell_fall", "c", v)]).unwrap();
            assert_eq!(l.len(), lines, "{v:e}: {l:?}");
            if lines == 1 {
                assert!(l[0].contains("(allowed 5.000e0, ratio 1.001)"), "{l:?}");
            }
        }
        // timing_sense: an exact limit prints "infinite".
        let sense = Judged { class: "timing_sense", table: "timing_sense", grid: None, index: None, item: Item::new("s", 1.0, -1.0) };
        let l = table_misses("inv_4", &Entry::Timing("A".into()), &[sense]).unwrap();
        assert_eq!(l, vec!["MISS inv_4 arc A timing, table timing_sense: worst error 2.000e0 (allowed 0.000e0, ratio infinite) at s; 1 of 1 items past the limit".to_string()]);
        // A value that is not a number is an error, not a line.
        assert!(table_misses("nand2_1", &e, &[j("cell_fall", "c", f64::NAN)]).is_err());
    }

    /// An input-pin power whose verdict misses (nand2_1 pin A when !B, one
    /// rise_power point 2 fJ off at one held-out point, past the 1 fJ
    /// floor) is left out, measured and reported: a MISS while UNMET.md
    /// does not list it, a pass once it does.
    #[test]
    fn a_left_out_input_pin_power_fails_unless_listed() {
        let plant = |s: &str, rs: &mut Vec<CellResult>| {
            if s == "holdout" {
                nudge(rs, "nand2_1", 5, &|r| r.input_power.iter_mut().find(|p| p.label() == "A when !B").unwrap().rise_power.values[6][0] += 2e-15);
            }
        };
        let c = gate_case("leftout-input", &[], &models(), &plant, true);
        let o = gate(&c, "holdout");
        assert!(!o.pass, "{}", o.report);
        let miss: Vec<&str> = o.report.lines().filter(|l| l.contains("MISS")).collect();
        assert_eq!(miss.len(), 2, "{}", o.report);
        assert!(miss[0].contains("MISS left out (its verdict misses), not on UNMET.md: nand2_1 pin A when !B internal_power: worst error"), "{}", o.report);
        // Its one table past the limit, with its value against the limit:
        // 2 fJ against the 1 fJ floor.
        assert!(miss[1].trim_start().starts_with("MISS nand2_1 pin A when !B internal_power, table rise_power: worst error 2.000e-15 (allowed 1.000e-15, ratio 2.000) at "), "{}", miss[1]);
        assert!(o.report.contains("input_rise_power PASS"), "the written holding vectors pass: {}", o.report);
        assert!(o.report.contains("cells with a miss that fails the gate: nand2_1"), "{}", o.report);
        let c = gate_case("leftout-input-listed", &["| nand2_1 | pin A when !B internal_power | 2.00 fJ (2.00 x the limit) | the energy limit, 5 % or 1 fJ |"], &models(), &plant, true);
        let o = gate(&c, "holdout");
        assert!(o.pass, "{}", o.report);
        assert!(o.report.contains("left out (its verdict misses), listed on UNMET.md: nand2_1 pin A when !B internal_power: worst error"), "{}", o.report);
        // Another cell's row, or another vector's, does not list it.
        for (k, row) in ["| nand3_1 | pin A when !B internal_power | 2.00 fJ (2.00 x the limit) | the energy limit, 5 % or 1 fJ |", "| nand2_1 | pin B when !A internal_power | 2.00 fJ (2.00 x the limit) | the energy limit, 5 % or 1 fJ |"].iter().enumerate() {
            let c = gate_case(&format!("leftout-input-other{k}"), &[row], &models(), &plant, true);
            let o = gate(&c, "holdout");
            assert!(!o.pass && o.report.contains("MISS left out (its verdict misses), not on UNMET.md: nand2_1 pin A when !B internal_power"), "{row}: {}", o.report);
        }
    }

    /// A latch's data arc goes with its enable arc: GATE's timing planted
    /// past the limit at a held-out point and listed, the gate measures D's
    /// timing as left out with it (within its limits there) and passes;
    /// the enable arc not listed fails it.
    #[test]
    fn a_latch_data_arc_is_left_out_with_its_enable_arc() {
        let plant = |s: &str, rs: &mut Vec<CellResult>| {
            if s == "holdout" {
                nudge(rs, "dlxtp_1", 2, &|r| r.arcs.iter_mut().find(|a| a.label() == "GATE").unwrap().cell_rise.values[3][3] *= 1.5);
            }
        };
        let c = gate_case("enable-listed", &["| dlxtp_1 | arc GATE timing | 81.6 ps (6.67 x the limit) | the delay limit, 5 % or 2 ps |"], &models(), &plant, true);
        let o = gate(&c, "holdout");
        assert!(o.pass, "{}", o.report);
        assert!(o.report.contains("left out (its verdict misses), listed on UNMET.md: dlxtp_1 arc GATE timing"), "{}", o.report);
        assert!(o.report.contains("left out (with its latch's enable arc, whose timing verdict misses): dlxtp_1 arc D timing"), "{}", o.report);
        let c = gate_case("enable-unlisted", &[], &models(), &plant, true);
        let o = gate(&c, "holdout");
        assert!(!o.pass && o.report.contains("MISS left out (its verdict misses), not on UNMET.md: dlxtp_1 arc GATE timing"), "{}", o.report);
    }

    /// A pin capacitance that misses leaves the whole cell out; the gate
    /// measures its entries and fails while the miss is not listed.
    #[test]
    fn a_missed_pin_capacitance_leaves_the_cell_out() {
        let plant = |s: &str, rs: &mut Vec<CellResult>| {
            if s == "corners" {
                nudge(rs, "inv_4", 1, &|r| r.pin_caps[0].rise *= 1.2);
            }
        };
        let c = gate_case("pincap", &[], &models(), &plant, true);
        let o = gate(&c, "corners");
        assert!(!o.pass, "{}", o.report);
        assert!(o.report.contains("MISS left out (its verdict misses), not on UNMET.md: inv_4 pin A capacitance"), "{}", o.report);
        assert!(o.report.contains("left out (with its cell: a pin capacitance misses): inv_4 arc A timing"), "{}", o.report);
        assert!(o.report.contains("cell_rise        none written"), "{}", o.report);
    }

    /// Every cell of the cell set must be judged: a model with one cell, or
    /// none, fails both gates.
    #[test]
    fn a_model_short_of_cells_fails() {
        let one: Vec<CellModel> = models().into_iter().filter(|m| m.cell == "nand2_1").collect();
        let c = gate_case("onecell", &[], &one, &|_, _| {}, false);
        for set in crate::validate::verdicts::VERDICT_SETS {
            let o = gate(&c, set);
            assert!(!o.pass, "{}", o.report);
            assert!(o.report.contains("MISS cell inv_4: no model in model.json"), "{}", o.report);
        }
        let c = gate_case("nocell", &[], &[], &|_, _| {}, false);
        for set in crate::validate::verdicts::VERDICT_SETS {
            let o = gate(&c, set);
            assert!(!o.pass, "{}", o.report);
        }
    }

    /// Planted: the held-out results are training points (each cell's first
    /// twenty training runs); the gate fails on its point check.
    #[test]
    fn holdout_results_at_training_points_fail() {
        let plant = |s: &str, rs: &mut Vec<CellResult>| {
            if s == "holdout" {
                let train = flow::design_point_set(crate::doe::DEFAULT_DESIGN).unwrap();
                let mut k = 0;
                for r in rs.iter_mut() {
                    r.point = train[k % train.len().min(20)].point;
                    k += 1;
                }
            }
        };
        let c = gate_case("trainpts", &[], &models(), &plant, false);
        let o = gate(&c, "holdout");
        assert!(!o.pass, "{}", o.report);
        // The first run of the set (the first cell's, in name order) is named.
        let first = cells::all()[0].name;
        assert!(o.report.contains(&format!("MISS direct runs: the holdout run of {first} at")) && o.report.contains("is a training point"), "{}", o.report);
        // A missing verdicts file or one for another model: cannot run.
        std::fs::remove_file(crate::validate::verdicts::verdicts_path(&c.paths)).unwrap();
        let o = gate(&c, "corners");
        assert!(!o.pass && o.report.contains("could not run") && o.report.contains("run irsmith validate"), "{}", o.report);
    }
}
