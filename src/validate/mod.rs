//! `irsmith validate`: the verdict of every Liberty entry of every modelled
//! cell. At every hold-out point, every dVth pair corner and every vertex of
//! the coded box (VERDICT_SETS), the predicted
//! Liberty is written with nothing left out, read back (what a tool would
//! read) and compared with the direct ngspice run entry by entry, under the
//! specification's limits ("Proof"; constants in crate::limits). The worst
//! item of each entry over every set is its verdict (out/verdicts.json).
pub mod compare;
pub mod entry;
pub mod listed;
#[cfg(test)]
pub(crate) mod fixtures;
pub mod verdicts;
pub mod written;

use crate::limits::{DELAY_LIMIT, ENERGY_LIMIT, LEAKAGE_LIMIT, PIN_CAP_LIMIT, SENSE_LIMIT, TABLE_CLASSES};
use compare::{rel_error, Item, Limit};
use entry::{model_entries, Entry};
use written::{input_power_table, liberty_input_power, liberty_sense, liberty_table, result_table, timing_group, written_cell};
use verdicts::{verdicts_path, EntryVerdict, PointRef, SetPoints, VerdictsFile, VERDICT_SETS};
use crate::cells::{self, CellDef};
use crate::flow::{self, Paths};
use crate::liberty::{self, Cell};
use crate::predict::model::CellModel;
use crate::sim::characterise::NamedPoint;
use crate::sim::constraint::CellConstraints;
use crate::sim::result::CellResult;
use crate::table::Table;
use std::path::Path;

/// One compared value of an entry: its class (the report's grouping), the
/// Liberty table or attribute, the grid point for a table, and the item.
#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub class: &'static str,
    pub table: &'static str,
    pub grid: Option<(usize, usize)>,
    /// index_1 (s) and index_2 (F) at the grid point.
    pub index: Option<(f64, f64)>,
    pub item: Item,
}

/// The classes of the reports, in order, with the limit each is judged by.
/// Transitions take the delay limit (delay tables of the same timing
/// group); pin capacitance the specification's 5 % with no absolute floor.
/// Input-pin power ("input_rise_power", "input_fall_power") takes the
/// energy limit, as the specification's internal energy.
/// A latch's constraint groups ("setup_falling", "hold_falling",
/// "min_pulse_width") take the delay limit, as the issue "mux2i_1 and
/// dlxtp_1" (item 5) sets it for constraints.
pub const CLASSES: [&str; 14] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power", "input_rise_power", "input_fall_power", "timing_sense", "leakage", "pin_capacitance", "setup_falling", "hold_falling", "min_pulse_width"];

pub fn class_limit(class: &str) -> Limit {
    match class {
        "setup_falling" | "hold_falling" | "min_pulse_width" => DELAY_LIMIT,
        "leakage" => LEAKAGE_LIMIT,
        "pin_capacitance" => PIN_CAP_LIMIT,
        "timing_sense" => SENSE_LIMIT,
        "input_rise_power" | "input_fall_power" => ENERGY_LIMIT,
        c => TABLE_CLASSES.iter().find(|(n, _)| *n == c).map(|(_, l)| *l).expect("known class"),
    }
}

impl Judged {
    pub fn allowed(&self) -> f64 {
        class_limit(self.class).allowed(self.item.reference)
    }
    /// error / allowed; an exact limit gives 0 for a match and infinity for
    /// any difference.
    pub fn ratio(&self) -> f64 {
        let (e, a) = (self.item.error(), self.allowed());
        if a > 0.0 {
            e / a
        } else if e == 0.0 {
            0.0
        } else {
            f64::INFINITY
        }
    }
    pub fn misses(&self) -> bool {
        self.item.error() > self.allowed()
    }
}

/// One written index (`name`, index_1 or index_2) against the direct run's:
/// the same length and each value within 1e-6 relative (the writer's
/// number format rounds; a grid point moved by more is another grid).
pub fn same_index(name: &str, written: &[f64], direct: &[f64], what: &str) -> Result<(), String> {
    if written.len() != direct.len() {
        return Err(format!("{what}: {name} has {} values, the direct run's {}", written.len(), direct.len()));
    }
    if let Some(k) = (0..written.len()).find(|&k| rel_error(written[k], direct[k]) > 1e-6) {
        return Err(format!("{what}: {name}[{k}] is {:e}, the direct run's {:e}", written[k], direct[k]));
    }
    Ok(())
}

/// The written table must sit on the direct run's grid: both indexes, their
/// lengths, and the shape of the values.
pub fn same_grid(written: &Table, direct: &Table, what: &str) -> Result<(), String> {
    same_index("index_1", &written.index_1, &direct.index_1, what)?;
    same_index("index_2", &written.index_2, &direct.index_2, what)?;
    if written.values.len() != direct.values.len() || written.values.iter().zip(&direct.values).any(|(r, s)| r.len() != s.len()) {
        return Err(format!("{what}: the values are not {}x{}", direct.values.len(), direct.index_2.len()));
    }
    Ok(())
}

/// The sense arc `label` simulated in the direct run, from its settled
/// output levels (written::simulated_sense), in liberty_sense's terms.
fn simulated_sense(direct: &CellResult, label: &str) -> Result<f64, String> {
    let a = direct.arc(label).ok_or_else(|| format!("cell {}: no arc {label} in the direct run", direct.cell))?;
    Ok(written::simulated_sense(a, direct.vdd))
}

/// "<prefix>i,j)": an item's label, its table's part written once (a
/// table's items are judged by the hundred thousand over a set).
fn grid_label(prefix: &str, i: usize, j: usize) -> String {
    use std::fmt::Write;
    let mut l = String::with_capacity(prefix.len() + 8);
    l.push_str(prefix);
    let _ = write!(l, "{i},{j})");
    l
}

/// Every item of one entry of a written-and-read-back cell against the
/// direct run. The entry must be written; a missing group or value is an
/// error, never a skipped item.
pub fn entry_items(def: &CellDef, lib: &Cell, direct: &CellResult, direct_cons: Option<&CellConstraints>, entry: &Entry, tag: &str) -> Result<Vec<Judged>, String> {
    let mut out = Vec::new();
    match entry {
        Entry::Constraint(label) => {
            let dc = direct_cons.ok_or_else(|| format!("cell {}: no direct constraint run to judge {entry} against", def.name))?;
            if dc.cell != def.name || !crate::doe::same_point(&dc.point, &direct.point) {
                return Err(format!("cell {} {entry}: the direct constraints are of cell {} at {:?}, the direct run's point is {:?}", def.name, dc.cell, dc.point.0, direct.point.0));
            }
            let w = written::written_constraint(lib, label)?;
            let (pin, tt) = label.split_once(' ').expect("a constraint entry names its pin and timing_type");
            let class: &'static str = entry::CONSTRAINT_ENTRY_TYPES.iter().find(|t| **t == tt).expect("a parsed constraint entry");
            let tables: Vec<(&'static str, Option<&Table>, &Table)> = if tt == "min_pulse_width" {
                if dc.min_pulse_width.pin != pin {
                    return Err(format!("cell {} {entry}: the direct run's min_pulse_width is of pin {}", def.name, dc.min_pulse_width.pin));
                }
                vec![("rise_constraint", w.rise_constraint.as_ref(), &dc.min_pulse_width.rise_constraint)]
            } else {
                let d = dc.constraints.iter().find(|c| c.pin == pin && c.timing_type == tt).ok_or_else(|| format!("cell {}: the direct run has no {tt} of pin {pin}", def.name))?;
                vec![("rise_constraint", w.rise_constraint.as_ref(), &d.rise_constraint), ("fall_constraint", w.fall_constraint.as_ref(), &d.fall_constraint)]
            };
            for (table, l, d) in tables {
                let what = format!("cell {} {entry} {table}", def.name);
                let l = l.ok_or_else(|| format!("{what}: not written"))?;
                same_grid(l, d, &what)?;
                let prefix = format!("{tag} {} {label} {table} (", def.name);
                for (i, j, v) in d.iter_points() {
                    let label = grid_label(&prefix, i, j);
                    out.push(Judged { class, table, grid: Some((i, j)), index: Some((d.index_1[i], d.index_2.get(j).copied().unwrap_or(0.0))), item: Item::new(label, l.values[i][j], v) });
                }
            }
        }
        Entry::Timing(pin) | Entry::InternalPower(pin) => {
            let classes: &[&'static str] = if matches!(entry, Entry::Timing(_)) { &["cell_rise", "cell_fall", "rise_transition", "fall_transition"] } else { &["rise_power", "fall_power"] };
            for &class in classes {
                let l = liberty_table(lib, def.output, class, pin)?;
                let d = result_table(direct, class, pin)?;
                same_grid(l, d, &format!("cell {} arc {pin} {class}", def.name))?;
                let prefix = format!("{tag} {} {pin}->{} {class} (", def.name, def.output);
                for (i, j, v) in d.iter_points() {
                    let label = grid_label(&prefix, i, j);
                    out.push(Judged { class, table: class, grid: Some((i, j)), index: Some((d.index_1[i], d.index_2[j])), item: Item::new(label, l.values[i][j], v) });
                }
            }
            if matches!(entry, Entry::Timing(_)) {
                let tg = timing_group(lib, def.output, pin)?;
                let ls = liberty_sense(tg.timing_sense.as_deref()).ok_or_else(|| format!("cell {} arc {pin}: timing_sense {:?} is not a Liberty sense", def.name, tg.timing_sense))?;
                let label = format!("{tag} {} {pin}->{} timing_sense", def.name, def.output);
                out.push(Judged { class: "timing_sense", table: "timing_sense", grid: None, index: None, item: Item::new(label, ls, simulated_sense(direct, pin)?) });
            }
        }
        Entry::InputPower(label) => {
            let ip = direct.input_power(label).ok_or_else(|| format!("cell {}: no input-pin power {label} in the direct run", def.name))?;
            for class in ["input_rise_power", "input_fall_power"] {
                let name = input_power_table(class).expect("an input-pin power class");
                let l = liberty_input_power(lib, name, label)?;
                let d = ip.table(name).expect("table name");
                let what = format!("cell {} input-pin power {label} {name}", def.name);
                if l.index_1.len() != d.index_1.len() || l.values.len() != d.values.len() || l.values.iter().any(|r| r.len() != 1) {
                    return Err(format!("{what}: the written table is not {} values over the input transition", d.index_1.len()));
                }
                same_index("index_1", &l.index_1, &d.index_1, &what)?;
                for (i, _, v) in d.iter_points() {
                    let item = Item::new(format!("{tag} {} pin {label} {name} ({i})", def.name), l.values[i][0], v);
                    out.push(Judged { class, table: name, grid: Some((i, 0)), index: Some((d.index_1[i], d.index_2[0])), item });
                }
            }
        }
        Entry::Leakage(when) => {
            let l = direct.leakage.iter().find(|l| l.when == *when).ok_or_else(|| format!("cell {}: no leakage state {when} in the direct run", def.name))?;
            let lp = lib
                .leakage_power
                .iter()
                .find(|g| written::same_when(g.when.as_deref(), Some(when)))
                .ok_or_else(|| format!("cell {}: no leakage_power for when \"{when}\"", def.name))?;
            // Leakage power over VDD: the current the state draws.
            out.push(Judged { class: "leakage", table: "leakage_power", grid: None, index: None, item: Item::new(format!("{tag} {} leakage when {when}", def.name), lp.value / direct.vdd, l.current) });
        }
        Entry::PinCapacitance(pin) => {
            let pc = direct.pin_caps.iter().find(|p| p.pin == *pin).ok_or_else(|| format!("cell {}: no capacitance of pin {pin} in the direct run", def.name))?;
            let p = lib.pin(pin).ok_or_else(|| format!("cell {}: no pin {pin}", def.name))?;
            let get = |v: Option<f64>, what: &str| v.ok_or_else(|| format!("cell {} pin {pin}: no {what}", def.name));
            for (table, w, d) in [("rise_capacitance", p.rise_capacitance, pc.rise), ("fall_capacitance", p.fall_capacitance, pc.fall), ("capacitance", p.capacitance, 0.5 * (pc.rise + pc.fall))] {
                out.push(Judged { class: "pin_capacitance", table, grid: None, index: None, item: Item::new(format!("{tag} {} pin {pin} {table}", def.name), get(w, table)?, d) });
            }
        }
    }
    if out.is_empty() {
        return Err(format!("cell {} {entry}: no item to judge", def.name));
    }
    Ok(out)
}

/// The worst of several judged items: the largest error / allowed ratio
/// (the first of equals). Non-finite values are an error; none is None.
pub fn worst<'a, T>(items: impl IntoIterator<Item = (&'a Judged, T)>) -> Result<Option<(&'a Judged, T)>, String> {
    let mut best: Option<(&Judged, T)> = None;
    for (j, t) in items {
        if !j.item.value.is_finite() || !j.item.reference.is_finite() {
            return Err(format!("{}: value {} or reference {} is not finite", j.item.label, j.item.value, j.item.reference));
        }
        if best.as_ref().map_or(true, |(b, _)| j.ratio() > b.ratio()) {
            best = Some((j, t));
        }
    }
    Ok(best)
}

/// The direct runs of one set: exactly the declared points (count, each
/// matched once) for every cell of `cells`, no other cell. The hold-out set
/// must also hold no training and no selection point.
pub fn check_direct_points(set: &str, declared: &[NamedPoint], direct: &[CellResult], cells: &[&str]) -> Result<(), String> {
    if let Some(r) = direct.iter().find(|r| !cells.contains(&r.cell.as_str())) {
        return Err(format!("{set} results hold cell {}, which is not one of {cells:?}", r.cell));
    }
    if set == "holdout" {
        for r in direct {
            if crate::doe::is_training_point(&r.point) {
                return Err(format!("the {set} run of {} at {:?} is a training point", r.cell, r.point.0));
            }
            if crate::doe::is_selection_point(&r.point) {
                return Err(format!("the {set} run of {} at {:?} is a selection point", r.cell, r.point.0));
            }
        }
    }
    for c in cells {
        let runs: Vec<&CellResult> = direct.iter().filter(|r| r.cell == *c).collect();
        if runs.len() != declared.len() {
            return Err(format!("{set} results hold {} runs of cell {c}, the set declares {} points", runs.len(), declared.len()));
        }
        for p in declared {
            let n = runs.iter().filter(|r| crate::doe::same_point(&r.point, &p.point)).count();
            if n != 1 {
                return Err(format!("{set} results hold {n} runs of cell {c} at declared point {} {:?}", p.name, p.point.0));
            }
        }
    }
    Ok(())
}

/// The direct runs of one point set.
pub struct SetRuns {
    pub set: String,
    pub points: Vec<NamedPoint>,
    pub direct: Vec<CellResult>,
    /// The latches' direct constraint runs at the same points.
    pub constraints: Vec<CellConstraints>,
}

/// The direct constraint run of latch `cell` at `point` among `cons`:
/// exactly one, or an error.
pub fn direct_constraints<'a>(set: &str, cons: &'a [CellConstraints], cell: &str, point: &crate::point::Coded) -> Result<&'a CellConstraints, String> {
    let v: Vec<&CellConstraints> = cons.iter().filter(|c| c.cell == cell && crate::doe::same_point(&c.point, point)).collect();
    match v.len() {
        1 => Ok(v[0]),
        n => Err(format!("{set}: {n} direct constraint runs of latch {cell} at {:?}, one expected", point.0)),
    }
}

/// Judge every entry of every model at every point of `sets`; the
/// predicted Liberty of each (cell, point) is written under `work` with
/// nothing left out and read back. An entry with no judged item, or a
/// non-finite value, is an error.
pub fn judge_sets(models: &[CellModel], model_sha256: &str, header: &liberty::Header, work: &Path, sets: &[SetRuns]) -> Result<VerdictsFile, String> {
    if models.is_empty() {
        return Err("model.json holds no cell: nothing to validate".into());
    }
    let names: Vec<&str> = models.iter().map(|m| m.cell.as_str()).collect();
    for s in sets {
        check_direct_points(&s.set, &s.points, &s.direct, &names)?;
    }
    let set_points: Vec<SetPoints> = sets
        .iter()
        .map(|s| SetPoints { set: s.set.clone(), points: s.points.iter().map(|p| PointRef { set: s.set.clone(), name: p.name.clone(), coded: p.point }).collect() })
        .collect();
    let mut verdicts = Vec::new();
    for m in models {
        let def = cells::find(&m.cell).ok_or_else(|| format!("model of unknown cell {}", m.cell))?;
        let entries = model_entries(def, m)?;
        // Per entry: every judged item with the point it was judged at.
        let mut judged: Vec<Vec<(Judged, &PointRef)>> = vec![Vec::new(); entries.len()];
        for (s, sp) in sets.iter().zip(&set_points) {
            for (k, (np, pref)) in s.points.iter().zip(&sp.points).enumerate() {
                let r = s.direct.iter().find(|r| r.cell == m.cell && crate::doe::same_point(&r.point, &np.point)).expect("checked above");
                let dir = work.join(&s.set).join(format!("{}-{k:02}", m.cell));
                let cell = written_cell(m, &np.point, header, &dir, &[])?;
                let dc = if def.latch.is_some() { Some(direct_constraints(&s.set, &s.constraints, def.name, &np.point)?) } else { None };
                for (e, slot) in entries.iter().zip(judged.iter_mut()) {
                    for j in entry_items(def, &cell, r, dc, e, &format!("{} {}", s.set, np.name))? {
                        slot.push((j, pref));
                    }
                }
            }
        }
        for (e, items) in entries.iter().zip(&judged) {
            let (w, p) = worst(items.iter().map(|(j, p)| (j, *p)))?.ok_or_else(|| format!("cell {} {e}: no item was judged at any point", m.cell))?;
            let allowed = w.allowed();
            verdicts.push(EntryVerdict {
                cell: m.cell.clone(),
                entry: e.to_string(),
                items: items.len(),
                worst_error: w.item.error(),
                allowed,
                ratio: w.ratio(),
                table: w.table.to_string(),
                grid: w.grid.map(|(i, j)| [i, j]),
                index: w.index.map(|(a, b)| [a, b]),
                predicted: w.item.value,
                direct: w.item.reference,
                point: p.clone(),
                pass: w.item.error() <= allowed,
            });
        }
    }
    Ok(VerdictsFile { model_sha256: model_sha256.to_string(), sets: set_points, verdicts })
}

/// The folder under <out> where `validate` writes the predicted Liberty it
/// judges, one folder per set of VERDICT_SETS, cell and point
/// (<set>/<cell>-<k>/): <out>/check/validate. The liberty gate names these
/// copies from here (check::written_libs).
pub fn copies_dir(paths: &Paths) -> std::path::PathBuf {
    paths.out.join("check").join("validate")
}

/// The command: characterise the sets of VERDICT_SETS for the modelled
/// cells (the cache makes a rerun free), judge, and write
/// out/verdicts.json atomically. Returns the verdicts and one line per set
/// run.
pub fn validate(paths: &Paths, kit: &str, jobs: usize) -> Result<(VerdictsFile, Vec<String>), String> {
    // Every set runs through the cache: an unwritable one fails here, first.
    crate::sim::cache::Cache::new(&paths.cache).probe()?;
    let (models, hash) = crate::flow::read_model_file(&paths.model()).map(|(f, sha)| (f.cells, sha))?;
    if models.is_empty() {
        return Err(format!("{} holds no cell: nothing to validate", paths.model().display()));
    }
    let cells: Vec<&'static CellDef> = models.iter().map(|m| cells::find(&m.cell).ok_or_else(|| format!("model of unknown cell {}", m.cell))).collect::<Result<_, _>>()?;
    let k = crate::deck::Kit::locate(kit)?;
    let (_, header) = liberty::read_library(&k.liberty_tt).map_err(|e| e.to_string())?;
    let mut lines = Vec::new();
    let mut sets = Vec::new();
    for s in VERDICT_SETS {
        let st = flow::characterise(paths, kit, cells.clone(), s, jobs, true)?;
        let line = format!("set {s}: {} ngspice jobs, {} run, {} from cache, wall {:.1} s, {} workers", st.jobs, st.ran, st.cached, st.wall_s, jobs);
        flow::append_run_log(paths, &line)?;
        lines.push(line);
        if let Some(c) = flow::characterise_constraints(paths, kit, cells.clone(), s, jobs, true)? {
            let line = format!("set {s} latch constraints: {} rounds, {} ngspice jobs, {} run, {} from cache, wall {:.1} s, {} workers, {} seeded brackets widened", c.rounds, c.jobs, c.ran, c.cached, c.wall_s, jobs, c.widened);
            flow::append_run_log(paths, &line)?;
            lines.push(line);
        }
        sets.push(SetRuns { set: s.to_string(), points: flow::point_set(s)?, direct: flow::read_results(&paths.results(s))?, constraints: flow::set_constraints(paths, &cells, s)? });
    }
    let v = judge_sets(&models, &hash, &header, &copies_dir(paths), &sets)?;
    let text = serde_json::to_string_pretty(&v).map_err(|e| format!("cannot write the verdicts: {e}"))?;
    flow::write_atomic(&verdicts_path(paths), &text)?;
    Ok((v, lines))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::validate::fixtures::{header, models, runs_at};

    fn sets_from(models: &[CellModel]) -> Vec<SetRuns> {
        VERDICT_SETS.iter().map(|s| {
            let points = flow::point_set(s).unwrap();
            SetRuns { set: s.to_string(), direct: runs_at(models, &points), constraints: crate::validate::fixtures::cons_at(models, &points), points }
        }).collect()
    }

    fn work(name: &str) -> std::path::PathBuf {
        let d = std::env::temp_dir().join(format!("irsmith-validate-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        d
    }

    fn verdict<'a>(v: &'a VerdictsFile, cell: &str, entry: &str) -> &'a EntryVerdict {
        v.verdicts.iter().find(|x| x.cell == cell && x.entry == entry).unwrap()
    }

    #[test]
    fn every_entry_gets_a_verdict_and_one_item_past_its_limit_misses_alone() {
        let m = models();
        let w = work("one");
        let mut sets = sets_from(&m);
        let v = judge_sets(&m, "h", &header(), &w, &sets).unwrap();
        v.check(&m, "h").unwrap();
        // Per cell: its leakage states, the timing and internal_power of every
        // arc, every pin's capacitance, the input-pin power of every
        // holding vector, and a latch's three constraint groups.
        let count = |c: &CellDef| c.leakage_states().len() + 2 * c.arcs().len() + c.inputs.len() + c.holds().len() + if c.latch.is_some() { 3 } else { 0 };
        let want: usize = crate::cells::all().iter().map(|c| count(c)).sum();
        assert_eq!(v.verdicts.len(), want, "every state, arc, pin and holding vector");
        // The count, and the verdicts, of the seven cells as fixed numbers
        // (states + 2 x arcs + pins + holding vectors, and a latch's three
        // constraint groups), read off their descriptions; a cell added to
        // the set is counted by the sum above.
        for (name, n) in [("inv_4", 2 + 2 + 1), ("mux2i_1", 8 + 12 + 3 + 6), ("nand2_1", 4 + 4 + 2 + 2), ("nand3_1", 8 + 6 + 3 + 9), ("o21ai_1", 8 + 10 + 3 + 7), ("xnor2_1", 4 + 8 + 2), ("dlxtp_1", 6 + 4 + 2 + 4 + 3)] {
            assert_eq!(count(crate::cells::find(name).unwrap()), n, "{name}");
            assert_eq!(v.verdicts.iter().filter(|x| x.cell == name).count(), n, "{name}");
        }
        assert!(v.verdicts.iter().all(|x| x.pass), "{:?}", v.missed());
        // One cell_fall value of nand3_1 arc B at one corner, just past its
        // absolute term (the value is small); then just inside.
        let c2 = sets[1].points[2].point;
        let r = sets[1].direct.iter_mut().find(|r| r.cell == "nand3_1" && crate::doe::same_point(&r.point, &c2)).unwrap();
        let t = &mut r.arcs[1].cell_fall;
        let v0 = t.values[0][0];
        assert!(0.05 * v0.abs() < 2e-12, "the absolute term rules at (0,0)");
        t.values[0][0] = v0 - 2.02e-12;
        let v = judge_sets(&m, "h", &header(), &w, &sets).unwrap();
        let missed: Vec<String> = v.missed().iter().map(|x| format!("{} {}", x.cell, x.entry)).collect();
        assert_eq!(missed, vec!["nand3_1 arc B when A&C timing".to_string()]);
        let x = verdict(&v, "nand3_1", "arc B when A&C timing");
        assert_eq!((x.table.as_str(), x.grid, x.point.name.as_str(), x.point.set.as_str()), ("cell_fall", Some([0, 0]), "corner-02", "corners"));
        assert!((x.worst_error - 2.02e-12).abs() < 1e-16 && x.allowed == 2e-12 && x.ratio > 1.0);
        let c2 = sets[1].points[2].point;
        let r = sets[1].direct.iter_mut().find(|r| r.cell == "nand3_1" && crate::doe::same_point(&r.point, &c2)).unwrap();
        r.arcs[1].cell_fall.values[0][0] = v0 - 1.98e-12;
        let v = judge_sets(&m, "h", &header(), &w, &sets).unwrap();
        assert!(v.missed().is_empty());
        let _ = std::fs::remove_dir_all(&w);
    }

    /// A latch's constraint groups are judged under the delay limit at
    /// every point: one setup_falling entry just past its absolute term (2
    /// ps, a small value) or its relative term (5 %, a large one), above or
    /// below the direct run, misses alone; just inside, nothing misses. The
    /// written min_pulse_width is the greater data edge: a direct run whose
    /// greater edge moves past the limit misses; one whose lesser edge
    /// moves does not.
    #[test]
    fn one_constraint_entry_past_its_limit_misses_alone() {
        let m = models();
        let w = work("cons");
        let base = sets_from(&m);
        fn find(sets: &mut [SetRuns]) -> &mut crate::sim::constraint::CellConstraints {
            let p = sets[0].points[7].point;
            sets[0].constraints.iter_mut().find(|c| c.cell == "dlxtp_1" && crate::doe::same_point(&c.point, &p)).unwrap()
        }
        let v0 = {
            let mut s = sets_from(&m);
            let c = find(&mut s);
            (c.constraints[0].rise_constraint.values[0][2], c.constraints[0].rise_constraint.values[2][0])
        };
        assert!(0.05 * v0.0.abs() < 2e-12 && 0.05 * v0.1.abs() > 2e-12, "(0,2) small, (2,0) large: {v0:?}");
        // The relative term is 5 % of the direct value, which the planted
        // error moves: e = 0.05 |v0 + e| at the limit (v0 > 0 here).
        assert!(v0.1 > 0.0);
        for (ij, relative) in [((0usize, 2usize), false), ((2, 0), true)] {
            for sign in [1.0, -1.0] {
                let allowed = if relative { 0.05 * v0.1 / (1.0 - 0.05 * sign) } else { 2e-12 };
                for (k, pass) in [(1.01, false), (0.99, true)] {
                    let mut sets = sets_from(&m);
                    find(&mut sets).constraints[0].rise_constraint.values[ij.0][ij.1] += sign * k * allowed;
                    let v = judge_sets(&m, "h", &header(), &w, &sets).unwrap();
                    let missed: Vec<String> = v.missed().iter().map(|x| format!("{} {}", x.cell, x.entry)).collect();
                    if pass {
                        assert!(missed.is_empty(), "{ij:?} {sign} {k}: {missed:?}");
                    } else {
                        assert_eq!(missed, vec!["dlxtp_1 constraint D setup_falling".to_string()], "{ij:?} {sign} {k}");
                        let x = verdict(&v, "dlxtp_1", "constraint D setup_falling");
                        assert_eq!((x.table.as_str(), x.grid, x.point.set.as_str()), ("rise_constraint", Some([ij.0, ij.1]), "holdout"));
                    }
                }
            }
        }
        // min_pulse_width: the direct run's greater edge is what it writes.
        let mut sets = sets_from(&m);
        let c = find(&mut sets);
        let mp = &mut c.min_pulse_width;
        mp.data_rise.values[1][0] += 50e-12;
        mp.rise_constraint = crate::sim::constraint::written_pulse_width(&mp.data_rise, &mp.data_fall).unwrap();
        let v = judge_sets(&m, "h", &header(), &w, &sets).unwrap();
        assert_eq!(v.missed().iter().map(|x| x.entry.clone()).collect::<Vec<_>>(), vec!["constraint GATE min_pulse_width".to_string()]);
        let mut sets = sets_from(&m);
        let c = find(&mut sets);
        let mp = &mut c.min_pulse_width;
        mp.data_fall.values[1][0] -= 50e-12;
        mp.rise_constraint = crate::sim::constraint::written_pulse_width(&mp.data_rise, &mp.data_fall).unwrap();
        assert!(judge_sets(&m, "h", &header(), &w, &sets).unwrap().missed().is_empty(), "the lesser edge is not written");
        drop(base);
        let _ = std::fs::remove_dir_all(&w);
    }

    /// A vertex is judged like any other point: one cell_fall item of
    /// nand2_1 at vertex 63 (every variable high), just past the 2 ps floor
    /// on either side of the direct value, misses alone and names that
    /// vertex; just inside, nothing misses.
    #[test]
    fn one_item_past_its_limit_at_a_vertex_misses_alone() {
        let m = models();
        let w = work("vertex");
        let s = VERDICT_SETS.iter().position(|x| *x == "vertices").expect("the vertices set is judged");
        for sign in [1.0, -1.0] {
            for (f, miss) in [(1.01, true), (0.99, false)] {
                let mut sets = sets_from(&m);
                let r = run_at(&mut sets, s, 63, "nand2_1");
                let v0 = r.arcs[0].cell_fall.values[0][0];
                assert!(0.05 * v0.abs() < 2e-12, "the absolute term rules at (0,0)");
                r.arcs[0].cell_fall.values[0][0] = v0 + sign * f * 2e-12;
                let v = judge_sets(&m, "h", &header(), &w, &sets).unwrap();
                let missed: Vec<String> = v.missed().iter().map(|x| format!("{} {} {}", x.cell, x.entry, x.point.name)).collect();
                if miss {
                    assert_eq!(missed, vec!["nand2_1 arc A when B timing vert-63".to_string()], "{sign}");
                    assert_eq!(verdict(&v, "nand2_1", "arc A when B timing").point.set, "vertices");
                } else {
                    assert!(missed.is_empty(), "{sign} {f}: {missed:?}");
                }
            }
        }
        let _ = std::fs::remove_dir_all(&w);
    }

    /// The verdict is the worst item whichever set (and order) holds it.
    #[test]
    fn the_verdict_is_the_worst_item_in_either_order() {
        let m = models();
        let w = work("order");
        for (hold, corner) in [(1.5e-12, 0.5e-12), (0.5e-12, 1.5e-12)] {
            let mut sets = sets_from(&m);
            for (s, d) in [(0usize, hold), (1usize, corner)] {
                let r = sets[s].direct.iter_mut().find(|r| r.cell == "inv_4").unwrap();
                r.arcs[0].cell_rise.values[0][0] += d;
            }
            let v = judge_sets(&m, "h", &header(), &w, &sets).unwrap();
            let x = verdict(&v, "inv_4", "arc A timing");
            assert_eq!(x.point.set, if hold > corner { "holdout" } else { "corners" });
            assert!((x.worst_error - 1.5e-12).abs() < 1e-17, "{}", x.worst_error);
        }
        // A vertex against a held-out point, both orders.
        for (hold, vertex) in [(1.5e-12, 0.5e-12), (0.5e-12, 1.5e-12)] {
            let mut sets = sets_from(&m);
            for (s, d) in [(0usize, hold), (2usize, vertex)] {
                let r = sets[s].direct.iter_mut().find(|r| r.cell == "inv_4").unwrap();
                r.arcs[0].cell_rise.values[0][0] += d;
            }
            let x = verdict(&judge_sets(&m, "h", &header(), &w, &sets).unwrap(), "inv_4", "arc A timing").clone();
            assert_eq!(x.point.set, if hold > vertex { "holdout" } else { "vertices" });
            assert!((x.worst_error - 1.5e-12).abs() < 1e-17, "{}", x.worst_error);
        }
        let a = Judged { class: "cell_rise", table: "cell_rise", grid: None, index: None, item: Item::new("a", 101e-12, 100e-12) };
        let b = Judged { item: Item::new("b", 104e-12, 100e-12), ..a.clone() };
        for v in [vec![(&a, 1), (&b, 2)], vec![(&b, 2), (&a, 1)]] {
            assert_eq!(worst(v).unwrap().unwrap().1, 2);
        }
        let _ = std::fs::remove_dir_all(&w);
    }

    /// The direct run of `cell` at the `k`-th point of set `s`.
    fn run_at<'a>(sets: &'a mut [SetRuns], s: usize, k: usize, cell: &str) -> &'a mut CellResult {
        let p = sets[s].points[k].point;
        sets[s].direct.iter_mut().find(|r| r.cell == cell && crate::doe::same_point(&r.point, &p)).unwrap()
    }

    /// One input-pin power item (nand2_1 pin A when !B, rise_power or
    /// fall_power at slew point 0 at one corner, a value of a few fJ where
    /// the 1 fJ floor rules) just past its limit misses that entry alone,
    /// the direct value above or below; just inside, nothing misses.
    #[test]
    fn one_input_pin_power_item_past_its_limit_misses_alone() {
        // nand2_1 alone (to keep the test short): the other eleven of its
        // twelve entries must pass.
        let m: Vec<CellModel> = models().into_iter().filter(|x| x.cell == "nand2_1").collect();
        let w = work("input-one");
        for name in ["rise_power", "fall_power"] {
            for sign in [1.0, -1.0] {
                for (factor, miss) in [(1.02, true), (0.98, false)] {
                    let mut sets = sets_from(&m);
                    let ip = run_at(&mut sets, 1, 2, "nand2_1").input_power.iter_mut().find(|p| p.label() == "A when !B").unwrap();
                    let t = if name == "rise_power" { &mut ip.rise_power } else { &mut ip.fall_power };
                    assert!(0.05 * t.values[0][0].abs() < 0.5e-15, "the 1 fJ floor rules at slew point 0");
                    t.values[0][0] += sign * factor * 1e-15;
                    let v = judge_sets(&m, "h", &header(), &w, &sets).unwrap();
                    let missed: Vec<String> = v.missed().iter().map(|x| format!("{} {}", x.cell, x.entry)).collect();
                    if miss {
                        assert_eq!(missed, vec!["nand2_1 pin A when !B internal_power".to_string()], "{name} {sign}");
                        let x = verdict(&v, "nand2_1", "pin A when !B internal_power");
                        assert_eq!((x.table.as_str(), x.grid, x.point.name.as_str(), x.point.set.as_str()), (name, Some([0, 0]), "corner-02", "corners"));
                        assert!((x.worst_error - factor * 1e-15).abs() < 1e-18 && x.allowed == 1e-15, "{x:?}");
                    } else {
                        assert!(missed.is_empty(), "{name} {sign} just inside: {missed:?}");
                    }
                }
            }
        }
        let _ = std::fs::remove_dir_all(&w);
    }

    /// The verdict of an input-pin power is its worst item whichever set
    /// and whichever table (rise_power, fall_power) holds it.
    #[test]
    fn the_input_pin_power_verdict_is_the_worst_item_in_either_order() {
        // nand2_1 alone: the verdict is per entry, other cells add nothing.
        let m: Vec<CellModel> = models().into_iter().filter(|x| x.cell == "nand2_1").collect();
        let w = work("input-order");
        for (big, small) in [((0usize, "rise_power"), (1usize, "fall_power")), ((1, "fall_power"), (0, "rise_power")), ((1, "rise_power"), (0, "fall_power")), ((0, "fall_power"), (1, "rise_power"))] {
            let mut sets = sets_from(&m);
            for ((s, name), d) in [(big, 0.75e-15), (small, 0.25e-15)] {
                let ip = run_at(&mut sets, s, 1, "nand2_1").input_power.iter_mut().find(|p| p.label() == "B when !A").unwrap();
                let t = if name == "rise_power" { &mut ip.rise_power } else { &mut ip.fall_power };
                t.values[3][0] += d;
            }
            let v = judge_sets(&m, "h", &header(), &w, &sets).unwrap();
            let x = verdict(&v, "nand2_1", "pin B when !A internal_power");
            assert!(x.pass);
            assert_eq!((x.point.set.as_str(), x.table.as_str(), x.grid), (VERDICT_SETS[big.0], big.1, Some([3, 0])), "{big:?} {small:?}");
            assert!((x.worst_error - 0.75e-15).abs() < 1e-18, "{}", x.worst_error);
        }
        let _ = std::fs::remove_dir_all(&w);
    }

    /// The written input-pin power must sit on the direct run's slews: a
    /// table one slew short, one with a second column, an index_1 shifted
    /// past the 1e-6 rounding allowance, and a missing group or table are
    /// errors; a shift within the allowance is not. A timing group with no
    /// timing_sense or one that is no Liberty sense is an error too.
    #[test]
    fn a_bad_written_input_pin_power_or_sense_is_an_error() {
        let def = crate::cells::find("nand2_1").unwrap();
        let r = crate::validate::fixtures::synthetic();
        let text = crate::predict::liberty_out::cell_library("t", def, &r, &header(), None, &[]).to_string();
        let (g, h) = liberty::parse_library(&text, "t").unwrap();
        let lib = liberty::read_cell(&g, &h, "nand2_1").unwrap();
        let e = Entry::InputPower("A when !B".into());
        assert_eq!(entry_items(def, &lib, &r, None, &e, "t").unwrap().len(), 2 * 7);
        let edit = |f: &dyn Fn(&mut crate::liberty::InternalPower)| {
            let mut c = lib.clone();
            let g = c.pins.iter_mut().find(|p| p.name == "A").unwrap().internal_power.iter_mut().find(|g| g.when.as_deref() == Some("!B")).unwrap();
            f(g);
            entry_items(def, &c, &r, None, &e, "t")
        };
        let e1 = edit(&|g| {
            let t = g.rise_power.as_mut().unwrap();
            t.index_1.pop();
            t.values.pop();
        })
        .unwrap_err();
        assert!(e1.contains("input-pin power A when !B rise_power: the written table is not 7 values"), "{e1}");
        let e1 = edit(&|g| g.fall_power.as_mut().unwrap().values[2].push(1e-15)).unwrap_err();
        assert!(e1.contains("fall_power: the written table is not 7 values"), "{e1}");
        let e1 = edit(&|g| g.fall_power.as_mut().unwrap().index_1[4] *= 1.0 + 2e-6).unwrap_err();
        assert!(e1.contains("input-pin power A when !B fall_power: index_1[4] is"), "{e1}");
        assert!(edit(&|g| g.fall_power.as_mut().unwrap().index_1[4] *= 1.0 + 0.5e-6).is_ok());
        assert!(edit(&|g| g.rise_power = None).unwrap_err().contains("has no rise_power table"));
        assert!(edit(&|g| g.when = Some("B".into())).unwrap_err().contains("pin A has no internal_power with when"));
        let t = Entry::Timing("A when B".into());
        assert!(entry_items(def, &lib, &r, None, &t, "t").is_ok());
        for sense in [None, Some("foo".to_string())] {
            let mut c = lib.clone();
            c.pins.iter_mut().find(|p| p.name == "Y").unwrap().timing.iter_mut().find(|g| g.related_pin == "A").unwrap().timing_sense = sense.clone();
            let err = entry_items(def, &c, &r, None, &t, "t").unwrap_err();
            assert!(err.contains("arc A when B: timing_sense") && err.contains("is not a Liberty sense"), "{sense:?}: {err}");
        }
    }

    /// same_index: the same length and each value within 1e-6 relative.
    #[test]
    fn same_index_just_inside_and_just_past_in_either_direction() {
        let a = vec![1e-11, 1e-10, 1e-9];
        assert!(same_index("index_1", &a, &a, "t").is_ok());
        for dir in [1.0, -1.0] {
            let mut b = a.clone();
            b[1] *= 1.0 + dir * 0.99e-6;
            assert!(same_index("index_1", &b, &a, "t").is_ok() && same_index("index_1", &a, &b, "t").is_ok(), "{dir}");
            b[1] = a[1] * (1.0 + dir * 1.01e-6);
            assert_eq!(same_index("index_2", &b, &a, "t").unwrap_err(), format!("t: index_2[1] is {:e}, the direct run's {:e}", b[1], a[1]));
        }
        assert_eq!(same_index("index_1", &a[..2], &a, "t").unwrap_err(), "t: index_1 has 2 values, the direct run's 3");
        assert!(same_index("index_1", &a, &a[..2], "t").is_err());
    }

    #[test]
    fn a_sense_mismatch_and_bad_inputs_are_never_a_pass() {
        let m = models();
        let w = work("bad");
        let mut sets = sets_from(&m);
        let r = sets[0].direct.iter_mut().find(|r| r.cell == "nand2_1").unwrap();
        r.arcs[0].out_after_input_rise = 1.8;
        r.arcs[0].out_after_input_fall = 0.0;
        let v = judge_sets(&m, "h", &header(), &w, &sets).unwrap();
        let x = verdict(&v, "nand2_1", "arc A when B timing");
        assert!(!x.pass && x.ratio.is_infinite() && x.table == "timing_sense");
        assert_eq!(v.missed().len(), 1);
        // A non-finite direct value.
        let mut s2 = sets_from(&m);
        s2[1].direct[0].leakage[0].current = f64::NAN;
        assert!(judge_sets(&m, "h", &header(), &w, &s2).is_err());
        // A direct run missing a leakage state: that entry has nothing to judge.
        let mut s2 = sets_from(&m);
        s2[0].direct[0].leakage.pop();
        assert!(judge_sets(&m, "h", &header(), &w, &s2).is_err());
        // A missing point, an extra cell, no model.
        let mut s2 = sets_from(&m);
        s2[1].direct.pop();
        assert!(judge_sets(&m, "h", &header(), &w, &s2).is_err());
        assert!(judge_sets(&m[..1], "h", &header(), &w, &sets_from(&m)).is_err());
        assert!(judge_sets(&[], "h", &header(), &w, &[]).is_err());
        let _ = std::fs::remove_dir_all(&w);
    }

    #[test]
    fn the_hold_out_runs_must_be_the_declared_unseen_points() {
        let m = models();
        let names: Vec<&str> = m.iter().map(|x| x.cell.as_str()).collect();
        let hold = flow::point_set("holdout").unwrap();
        let direct = runs_at(&m, &hold);
        check_direct_points("holdout", &hold, &direct, &names).unwrap();
        // Planted: the hold-out results are the first training points.
        let train = flow::design_point_set(crate::doe::DEFAULT_DESIGN).unwrap();
        let planted = runs_at(&m, &train[..hold.len()]);
        let e = check_direct_points("holdout", &hold, &planted, &names).unwrap_err();
        assert!(e.contains("is a training point"), "{e}");
        let sel = flow::point_set("select").unwrap();
        let e = check_direct_points("holdout", &hold, &runs_at(&m, &sel), &names).unwrap_err();
        assert!(e.contains("is a selection point"), "{e}");
        // One point twice, another missing; one cell short.
        let mut twice = direct.clone();
        let k = twice.iter().position(|r| r.cell == "nand2_1").unwrap();
        twice[k + 1].point = twice[k].point;
        assert!(check_direct_points("holdout", &hold, &twice, &names).is_err());
        let short: Vec<CellResult> = direct.iter().filter(|r| r.cell != "inv_4").cloned().collect();
        assert!(check_direct_points("holdout", &hold, &short, &names).is_err());
    }
}
