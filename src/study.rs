//! The surrogate study (`irsmith study`): training designs and fit choices
//! compared on the selection set, never on the held-out points.
//!
//! Each variant is a training design assembled from the study's candidate
//! groups (crate::doe::study_groups, simulated by `characterise --set
//! pool`) and a way of fitting (predict::model::FitOptions). Every variant
//! is fitted per cell and its predictions compared with the direct runs at
//! the 20 selection points (the choice) and, as a second look at the ends of
//! the ranges, at the 56 edge points (pair corners of every pair but the
//! corners gate's own). The figure per class is the worst error over every
//! cell, entry and point, as a fraction of the specification's held-out
//! limit; the table is written to <out>/reports/study.txt.
use crate::validate::compare::{judge, Item};
use crate::limits::TABLE_CLASSES;
use crate::doe::{same_point, study_groups};
use crate::flow::{read_results, Paths};
use crate::predict::model::{fit_cell_with, FitOptions, LeakageSplit, Weights};
use crate::sim::result::CellResult;
use std::fmt::Write;

/// One candidate: a name, the study groups of its training design, and how
/// it is fitted.
#[derive(Clone, Debug)]
pub struct Variant {
    pub name: &'static str,
    pub groups: &'static [&'static str],
    pub opt: FitOptions,
}

const fn v(name: &'static str, groups: &'static [&'static str], weights: Weights, leakage_parts: bool) -> Variant {
    let leakage = if leakage_parts { LeakageSplit::Parts } else { LeakageSplit::Total };
    Variant { name, groups, opt: FitOptions { weights, leakage } }
}

/// Every variant tried, the spine's fit first and the chosen one marked in
/// the report.
pub const VARIANTS: [Variant; 23] = [
    v("spine: C21+L48, plain LS, ln total", &["C21", "L48"], Weights::Plain, false),
    v("C21+L48, plain LS, leakage parts", &["C21", "L48"], Weights::Plain, true),
    v("C21+L48, limit-weighted, parts", &["C21", "L48"], Weights::Limit, true),
    v("C21+L48, minimax delays, parts", &["C21", "L48"], Weights::Minimax, true),
    v("L96, plain LS, parts", &["L96"], Weights::Plain, true),
    v("L96, limit-weighted, parts", &["L96"], Weights::Limit, true),
    v("F12+L96, plain LS, parts", &["F12", "L96"], Weights::Plain, true),
    v("F12+L96, limit-weighted, ln total", &["F12", "L96"], Weights::Limit, false),
    v("F12+L96, limit-weighted, parts", &["F12", "L96"], Weights::Limit, true),
    v("F12+L96, minimax delays, parts", &["F12", "L96"], Weights::Minimax, true),
    v("L48+L96, limit-weighted, parts", &["L48", "L96"], Weights::Limit, true),
    v("C21+L96, limit-weighted, parts", &["C21", "L96"], Weights::Limit, true),
    v("C21+L48+L96, limit-weighted, parts", &["C21", "L48", "L96"], Weights::Limit, true),
    v("all 193, limit-weighted, parts", &["C21", "L48", "D15", "F12", "Z", "L96"], Weights::Limit, true),
    v("F12+L96+V16, plain LS, parts", &["F12", "L96", "V16"], Weights::Plain, true),
    v("F12+L96+V16, limit-weighted, parts", &["F12", "L96", "V16"], Weights::Limit, true),
    v("L96+V16, limit-weighted, parts", &["L96", "V16"], Weights::Limit, true),
    v("C21+F12+L96, limit-weighted, parts", &["C21", "F12", "L96"], Weights::Limit, true),
    v("C21+L96+V16, limit-weighted, parts", &["C21", "L96", "V16"], Weights::Limit, true),
    v("C21+F12+L96+V16, limit-weighted, parts", &["C21", "F12", "L96", "V16"], Weights::Limit, true),
    v("D15+F12+L96+V16, limit-weighted, parts", &["D15", "F12", "L96", "V16"], Weights::Limit, true),
    v("all 209, limit-weighted, parts", &["C21", "L48", "D15", "F12", "Z", "L96", "V16"], Weights::Limit, true),
    Variant { name: "C21+F12+L96+V16, limit-weighted, parts by supply device", groups: &["C21", "F12", "L96", "V16"], opt: FitOptions { weights: Weights::Limit, leakage: LeakageSplit::SupplyParts } },
];

/// The variant `irsmith fit` uses (the first choice on the selection set
/// alone was VARIANTS[8]; see crate::doe training_design; then VARIANTS[19],
/// whose leakage split the selection set of the five cells replaced, see
/// reports/irsmith.md "Leakage by supply device"): its training design is
/// crate::doe::training_design and its options FitOptions::CHOSEN.
pub const CHOSEN: usize = 22;

/// The classes reported, in order.
pub const CLASSES: [&str; 8] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power", "leakage", "pin_capacitance"];

/// Items comparing a prediction with a direct run, by class.
pub fn result_items(pred: &CellResult, direct: &CellResult, tag: &str) -> Result<Vec<(&'static str, Vec<Item>)>, String> {
    let mut out: Vec<(&'static str, Vec<Item>)> = CLASSES.iter().map(|c| (*c, Vec::new())).collect();
    let slot = |out: &mut Vec<(&'static str, Vec<Item>)>, c: &str| out.iter().position(|(n, _)| *n == c).expect("class");
    for d in &direct.arcs {
        let p = pred.arc(&d.label()).ok_or_else(|| format!("{tag}: no predicted arc {}", d.label()))?;
        for (class, _) in TABLE_CLASSES {
            let (tp, td) = (p.table(class).expect("class"), d.table(class).expect("class"));
            if tp.index_1 != td.index_1 || tp.index_2 != td.index_2 {
                return Err(format!("{tag} {} {class}: grids differ", d.label()));
            }
            let k = slot(&mut out, class);
            for (i, j, v) in td.iter_points() {
                out[k].1.push(Item::new(format!("{tag} {} {}->{class} ({i},{j})", direct.cell, d.label()), tp.values[i][j], v));
            }
        }
    }
    let k = slot(&mut out, "leakage");
    for l in &direct.leakage {
        let p = pred.leakage.iter().find(|q| q.when == l.when).ok_or_else(|| format!("{tag}: no predicted state {}", l.when))?;
        out[k].1.push(Item::new(format!("{tag} {} leakage when {}", direct.cell, l.when), p.current, l.current));
    }
    let k = slot(&mut out, "pin_capacitance");
    for c in &direct.pin_caps {
        let p = pred.pin_caps.iter().find(|q| q.pin == c.pin).ok_or_else(|| format!("{tag}: no predicted pin {}", c.pin))?;
        out[k].1.push(Item::new(format!("{tag} {} pin {} rise", direct.cell, c.pin), p.rise, c.rise));
        out[k].1.push(Item::new(format!("{tag} {} pin {} fall", direct.cell, c.pin), p.fall, c.fall));
    }
    Ok(out)
}

/// Worst error / limit per class over `tests`, with where it was.
pub fn worst_by_class(pairs: &[(CellResult, &CellResult)]) -> Result<Vec<(&'static str, f64, String)>, String> {
    let mut all: Vec<(&'static str, Vec<Item>)> = CLASSES.iter().map(|c| (*c, Vec::new())).collect();
    for (pred, direct) in pairs {
        let tag = format!("({})", direct.point.0.iter().map(|v| format!("{v:.3}")).collect::<Vec<_>>().join(", "));
        for (class, items) in result_items(pred, direct, &tag)? {
            all.iter_mut().find(|(c, _)| *c == class).expect("class").1.extend(items);
        }
    }
    all.into_iter()
        .map(|(class, items)| {
            let v = judge(&items, crate::validate::class_limit(class)).map_err(|e| format!("class {class}: {e}"))?;
            Ok((class, v.worst_ratio, v.worst_label))
        })
        .collect()
}

fn runs_of<'a>(all: &'a [CellResult], cell: &str) -> Vec<&'a CellResult> {
    all.iter().filter(|r| r.cell == cell).collect()
}

/// Run the study; returns the report text.
pub fn run_study(paths: &Paths) -> Result<String, String> {
    let pool = read_results(&paths.results("pool"))?;
    let select = read_results(&paths.results("select"))?;
    let edges = read_results(&paths.results("edges"))?;
    let dvends = read_results(&paths.results("dvends"))?;
    let nominal = read_results(&paths.results("nominal"))?;
    let groups = study_groups();
    let mut s = String::new();
    let _ = writeln!(s, "Surrogate study: worst error / the specification's held-out limit per class, over every cell of the nominal results, entry and point");
    let _ = writeln!(s, "judged on the {} selection points (the choice); second line: the 56 edge points (pair corners of every pair but dVth P x dVth N)", crate::doe::N_SELECTION);
    let _ = writeln!(s, "groups: C21 all-corner D-optimal points, L48 the spine's hypercube, D15 other D-optimal points, F12 face centres, Z centre, L96 the training hypercube");
    let _ = writeln!(s, "{:<48} {:>4}  {}", "variant", "runs", CLASSES.map(|c| format!("{:>9}", short(c))).join(" "));
    for (vi, var) in VARIANTS.iter().enumerate() {
        let mut sel_pairs: Vec<(CellResult, &CellResult)> = Vec::new();
        let mut edge_pairs: Vec<(CellResult, &CellResult)> = Vec::new();
        let mut end_pairs: Vec<(CellResult, &CellResult)> = Vec::new();
        let mut runs_per_cell = 0;
        for n in &nominal {
            let cell_pool = runs_of(&pool, &n.cell);
            let mut train: Vec<CellResult> = Vec::new();
            for g in var.groups {
                let pts = &groups.iter().find(|(name, _)| name == g).ok_or_else(|| format!("no study group {g}"))?.1;
                for p in pts {
                    let r = cell_pool.iter().find(|r| same_point(&r.point, p)).ok_or_else(|| format!("cell {}: group {g} point {:?} is not in results/pool.json (run `irsmith characterise --set pool`)", n.cell, p.0))?;
                    train.push((*r).clone());
                }
            }
            runs_per_cell = train.len();
            let model = fit_cell_with(n, &train, var.opt)?;
            let sel = runs_of(&select, &n.cell);
            let edg = runs_of(&edges, &n.cell);
            if sel.len() != crate::doe::N_SELECTION || edg.is_empty() {
                return Err(format!("cell {}: {} selection and {} edge runs", n.cell, sel.len(), edg.len()));
            }
            for d in sel {
                sel_pairs.push((model.predict(&d.point), d));
            }
            for d in edg {
                edge_pairs.push((model.predict(&d.point), d));
            }
            for d in runs_of(&dvends, &n.cell) {
                end_pairs.push((model.predict(&d.point), d));
            }
        }
        let ws = worst_by_class(&sel_pairs)?;
        let we = worst_by_class(&edge_pairs)?;
        let wv = worst_by_class(&end_pairs)?;
        let mark = if vi == CHOSEN { " (chosen)" } else { "" };
        let _ = writeln!(s, "{:<48} {:>4}  {}", format!("{}{mark}", var.name), runs_per_cell, ws.iter().map(|(_, r, _)| format!("{r:>9.2}")).collect::<Vec<_>>().join(" "));
        let _ = writeln!(s, "{:<48} {:>4}  {}", "   at the edge points", "", we.iter().map(|(_, r, _)| format!("{r:>9.2}")).collect::<Vec<_>>().join(" "));
        let _ = writeln!(s, "{:<48} {:>4}  {}", "   at the dVth-pair end test points", "", wv.iter().map(|(_, r, _)| format!("{r:>9.2}")).collect::<Vec<_>>().join(" "));
        if vi == CHOSEN {
            for (c, r, at) in &ws {
                let _ = writeln!(s, "      chosen, selection worst {c}: {r:.3} at {at}");
            }
        }
    }
    // The chosen fit at a fresh uniform draw over the whole box (a score:
    // drawn after the choice, used for nothing else).
    let score = read_results(&paths.results("score"))?;
    let var = &VARIANTS[CHOSEN];
    let mut pairs: Vec<(CellResult, &CellResult)> = Vec::new();
    for n in &nominal {
        let train: Vec<CellResult> = pool.iter().filter(|r| r.cell == n.cell && crate::doe::is_training_point(&r.point)).cloned().collect();
        let model = fit_cell_with(n, &train, var.opt)?;
        for d in runs_of(&score, &n.cell) {
            pairs.push((model.predict(&d.point), d));
        }
    }
    let _ = writeln!(s, "\nchosen fit at the {} points of a fresh uniform draw (seed {:#018x}), a score, not a gate:", crate::doe::SCORE_POINTS, crate::doe::SCORE_SEED);
    for (c, r, at) in worst_by_class(&pairs)? {
        let _ = writeln!(s, "  {c:<16} worst {r:.3} of the limit at {at}");
    }
    Ok(s)
}

/// The leakage split compared on the selection set (`irsmith study
/// --leakage`): every cell fitted on the training set (results/train.json
/// and the nominal run) with the chosen design and weights and each
/// LeakageSplit, its predicted leakage judged at the selection points
/// (results/select.json) under the specification's leakage limit; per cell
/// and split the worst error / limit and where it was. The held-out set is
/// not read.
pub fn run_leakage_study(paths: &Paths) -> Result<String, String> {
    let nominal = read_results(&paths.results("nominal"))?;
    let train = read_results(&paths.results("train"))?;
    let select = read_results(&paths.results("select"))?;
    let splits = [("ln of the total", LeakageSplit::Total), ("ln of each part (channel, junction, GIDL)", LeakageSplit::Parts), ("parts, the channel by supply device", LeakageSplit::SupplyParts)];
    let mut s = String::new();
    let _ = writeln!(s, "Leakage split on the selection set: worst error / the specification's leakage limit (5 % or 1 pA) over every state and selection point, per cell; fitted on the training design (results/train.json + nominal), limit-weighted tables");
    for n in &nominal {
        let tr: Vec<CellResult> = runs_of(&train, &n.cell).into_iter().cloned().collect();
        let sel = runs_of(&select, &n.cell);
        if tr.is_empty() || sel.len() != crate::doe::N_SELECTION {
            return Err(format!("cell {}: {} training and {} selection runs (run `irsmith characterise --set select` for every cell)", n.cell, tr.len(), sel.len()));
        }
        for (name, split) in splits {
            let model = fit_cell_with(n, &tr, FitOptions { leakage: split, ..FitOptions::CHOSEN })?;
            let mut items = Vec::new();
            for d in &sel {
                let p = model.predict(&d.point);
                for l in &d.leakage {
                    let q = p.leakage.iter().find(|q| q.when == l.when).ok_or_else(|| format!("cell {}: no predicted state {}", n.cell, l.when))?;
                    items.push(Item::new(format!("{} leakage when {} at ({})", n.cell, l.when, d.point.0.iter().map(|v| format!("{v:.3}")).collect::<Vec<_>>().join(", ")), q.current, l.current));
                }
            }
            let v = judge(&items, crate::limits::LEAKAGE_LIMIT).map_err(|e| format!("cell {}: {e}", n.cell))?;
            let mark = if split == FitOptions::CHOSEN.leakage { " (chosen)" } else { "" };
            let _ = writeln!(s, "  {:<8} {:<42} worst {:.2} at {}{mark}", n.cell, name, v.worst_ratio, v.worst_label);
        }
    }
    Ok(s)
}

/// The latch constraints' training design compared on the selection set
/// (`irsmith study --constraints`): each latch fitted on the nominal run
/// and the points of each ConstraintDesign that `train-study` holds
/// (results/constraints_train-study.json), its predicted constraints
/// judged at the selection points (results/constraints_select.json) as
/// the written Liberty would carry them, under the delay limit (5 % or 2
/// ps); per latch, design and constraint group the worst error / limit and
/// where it was. The held-out set is not read. The rule: the design with
/// the fewest points whose worst is within STUDY_MARGIN of the limit in
/// every group.
pub fn run_constraint_study(paths: &Paths) -> Result<String, String> {
    use crate::predict::constraint_model::fit_constraints;
    let defs: Vec<&crate::cells::CellDef> = crate::cells::all().iter().filter(|c| c.latch.is_some()).collect();
    let train = crate::flow::set_constraints(paths, &defs, "train-study")?;
    let select = crate::flow::set_constraints(paths, &defs, "select")?;
    let mut s = String::new();
    let _ = writeln!(s, "Latch constraints' training design on the selection set: worst error / the delay limit (5 % or 2 ps) over every table entry and selection point, per latch and group; fitted on the nominal run and each design's points (results/constraints_train-study.json), limit-weighted; chosen: the design with the fewest points whose worst is at most {STUDY_MARGIN} in every group");
    let mut chosen: Option<&str> = None;
    for d in crate::doe::CONSTRAINT_CANDIDATES {
        let pts = crate::doe::design(d)?;
        let mut all_within = true;
        for def in &defs {
            let n = crate::flow::nominal_constraints(paths, def)?.expect("a latch");
            let tr: Vec<crate::sim::constraint::CellConstraints> = train.iter().filter(|c| c.cell == def.name && pts.iter().any(|p| crate::doe::same_point(p, &c.point))).cloned().collect();
            if tr.len() != pts.len() {
                return Err(format!("cell {}: {} of the {} points of design {d} in results/constraints_train-study.json", def.name, tr.len(), pts.len()));
            }
            let m = fit_constraints(&n, &tr)?;
            let mut groups: Vec<(String, Vec<Item>)> = Vec::new();
            for direct in select.iter().filter(|c| c.cell == def.name) {
                let p = m.predict(&direct.point)?;
                let at = direct.point.0.iter().map(|v| format!("{v:.3}")).collect::<Vec<_>>().join(", ");
                let mut push = |g: &str, table: &str, a: &crate::table::Table, b: &crate::table::Table| {
                    let items = a.iter_points().map(|(i, j, v)| Item::new(format!("{} {g} {table} ({i},{j}) at ({at})", def.name), v, b.values[i][j]));
                    match groups.iter_mut().find(|(k, _)| k == g) {
                        Some(slot) => slot.1.extend(items),
                        None => groups.push((g.to_string(), items.collect())),
                    }
                };
                for (gp, gd) in p.constraints.iter().zip(&direct.constraints) {
                    push(&gp.timing_type, "rise_constraint", &gp.rise_constraint, &gd.rise_constraint);
                    push(&gp.timing_type, "fall_constraint", &gp.fall_constraint, &gd.fall_constraint);
                }
                push("min_pulse_width", "rise_constraint", &p.min_pulse_width.rise_constraint, &direct.min_pulse_width.rise_constraint);
            }
            for (g, items) in &groups {
                let v = judge(items, crate::limits::DELAY_LIMIT).map_err(|e| format!("cell {} {g}: {e}", def.name))?;
                all_within &= v.worst_ratio <= STUDY_MARGIN;
                let _ = writeln!(s, "  {:<8} {:<12} ({:>2} points + nominal) {:<16} worst {:.2} at {}", def.name, d, pts.len(), g, v.worst_ratio, v.worst_label);
            }
        }
        if all_within && chosen.is_none() {
            chosen = Some(d);
        }
    }
    match chosen {
        Some(d) => {
            let _ = writeln!(s, "chosen by the rule: {d}{}", if d == crate::doe::CONSTRAINT_DESIGN { " (the design in use)" } else { "; NOT the design in use: doe::CONSTRAINT_DESIGN must follow" });
        }
        None => {
            let larger = crate::doe::CONSTRAINT_CANDIDATES[crate::doe::CONSTRAINT_CANDIDATES.len() - 1];
            let _ = writeln!(s, "no design meets the rule: the largest, {larger}, is taken{}, and the groups that miss their held-out verdict are left out of the written library", if larger == crate::doe::CONSTRAINT_DESIGN { " (the design in use)" } else { "; NOT the design in use: doe::CONSTRAINT_DESIGN must follow" });
        }
    }
    Ok(s)
}

/// The input-pin power classes the per-cell design study judges beside
/// CLASSES (only a cell with holding vectors has them).
pub const INPUT_CLASSES: [&str; 2] = ["input_rise_power", "input_fall_power"];

/// Items of one prediction against one direct run: result_items' classes
/// and the input-pin power of every holding vector, each slew point.
pub fn cell_items(pred: &CellResult, direct: &CellResult, tag: &str) -> Result<Vec<(&'static str, Vec<Item>)>, String> {
    let mut out = result_items(pred, direct, tag)?;
    let mut rise = Vec::new();
    let mut fall = Vec::new();
    for d in &direct.input_power {
        let p = pred.input_power(&d.label()).ok_or_else(|| format!("{tag}: no predicted input-pin power {}", d.label()))?;
        for (class, tp, td, v) in [("rise_power", &p.rise_power, &d.rise_power, &mut rise), ("fall_power", &p.fall_power, &d.fall_power, &mut fall)] {
            if tp.index_1 != td.index_1 || tp.index_2 != td.index_2 {
                return Err(format!("{tag} {} input {class}: grids differ", d.label()));
            }
            for (i, j, x) in td.iter_points() {
                v.push(Item::new(format!("{tag} {} pin {} input {class} ({i},{j})", direct.cell, d.label()), tp.values[i][j], x));
            }
        }
    }
    if !rise.is_empty() {
        out.push((INPUT_CLASSES[0], rise));
        out.push((INPUT_CLASSES[1], fall));
    }
    Ok(out)
}

/// The worst error / limit per class over pairs of one cell, with where.
pub fn cell_worst_by_class(pairs: &[(CellResult, &CellResult)]) -> Result<Vec<(&'static str, f64, String)>, String> {
    let mut all: Vec<(&'static str, Vec<Item>)> = Vec::new();
    for (pred, direct) in pairs {
        let tag = format!("({})", direct.point.0.iter().map(|v| format!("{v:.3}")).collect::<Vec<_>>().join(", "));
        for (class, items) in cell_items(pred, direct, &tag)? {
            match all.iter_mut().find(|(c, _)| *c == class) {
                Some(slot) => slot.1.extend(items),
                None => all.push((class, items)),
            }
        }
    }
    all.into_iter()
        .map(|(class, items)| {
            let v = judge(&items, crate::validate::class_limit(class)).map_err(|e| format!("class {class}: {e}"))?;
            Ok((class, v.worst_ratio, v.worst_label))
        })
        .collect()
}

/// One cell's figures for one design: its worst per class on each of the
/// three study sets.
#[derive(Clone, Debug)]
pub struct DesignFigures {
    pub design: &'static str,
    pub runs: usize,
    pub selection: Vec<(&'static str, f64, String)>,
    pub edges: Vec<(&'static str, f64, String)>,
    pub dvends: Vec<(&'static str, f64, String)>,
}

impl DesignFigures {
    /// The worst over every class and the three sets; an undecided ratio
    /// (NaN) is the worst of all, never a pass.
    pub fn worst(&self) -> f64 {
        self.selection.iter().chain(&self.edges).chain(&self.dvends).map(|(_, r, _)| if r.is_nan() { f64::INFINITY } else { *r }).fold(f64::NEG_INFINITY, f64::max)
    }
}

/// The per-cell rule, stated before the run that applied it: of the
/// designs in the order given (doe::DESIGN_CANDIDATES, fewest runs first),
/// the first whose worst error per class is at most STUDY_MARGIN of the
/// held-out limit on the selection set, the edge points and the dVth-pair
/// end points alike; if none is, the one whose worst over those is least
/// (the fewer runs on a tie). None only for an empty list.
pub fn choose_design(figs: &[DesignFigures]) -> Option<&DesignFigures> {
    if let Some(f) = figs.iter().find(|f| f.worst() <= STUDY_MARGIN) {
        return Some(f);
    }
    figs.iter().fold(None, |best: Option<&DesignFigures>, f| match best {
        Some(b) if b.worst() < f.worst() || (b.worst() == f.worst() && b.runs <= f.runs) => Some(b),
        _ => Some(f),
    })
}

/// The per-cell training design study (`irsmith study --designs`): every
/// cell of the nominal results fitted (FitOptions::CHOSEN) on each of
/// doe::DESIGN_CANDIDATES, from the pool's runs, and judged at the 20
/// selection points, the 56 edge points and the 16 dVth-pair end test
/// points; per cell and design the worst error / limit per class on each
/// set, and the design the rule (choose_design) takes. The held-out set is
/// not read.
pub fn run_design_study(paths: &Paths) -> Result<String, String> {
    let pool = read_results(&paths.results("pool"))?;
    let select = read_results(&paths.results("select"))?;
    let edges = read_results(&paths.results("edges"))?;
    let dvends = read_results(&paths.results("dvends"))?;
    let nominal = read_results(&paths.results("nominal"))?;
    let mut s = String::new();
    let _ = writeln!(s, "Per-cell training design: worst error / the specification's held-out limit per class, fitted on each design's points and the nominal run (limit-weighted, leakage parts by supply device), judged on the {} selection points (sel), the 56 edge points (edge) and the 16 dVth-pair end test points (ends); the held-out set is not read", crate::doe::N_SELECTION);
    let _ = writeln!(s, "rule: per cell, the first design of the list (fewest runs first) whose worst per class is at most {STUDY_MARGIN} on all three sets; if none, the one with the least worst");
    let _ = writeln!(s, "designs: {}", crate::doe::DESIGN_CANDIDATES.join(", "));
    let mut summary = Vec::new();
    for n in &nominal {
        let def = crate::cells::find(&n.cell).ok_or_else(|| format!("results of unknown cell {}", n.cell))?;
        let cell_pool = runs_of(&pool, &n.cell);
        let sel = runs_of(&select, &n.cell);
        let edg = runs_of(&edges, &n.cell);
        let ends = runs_of(&dvends, &n.cell);
        if sel.len() != crate::doe::N_SELECTION || edg.is_empty() || ends.is_empty() {
            return Err(format!("cell {}: {} selection, {} edge and {} dVth-pair end runs (run `irsmith characterise` for the sets select, edges and dvends)", n.cell, sel.len(), edg.len(), ends.len()));
        }
        let mut figs = Vec::new();
        for d in crate::doe::DESIGN_CANDIDATES {
            let pts = crate::doe::design_points(d)?;
            let mut train: Vec<CellResult> = Vec::new();
            for (name, p) in &pts {
                let r = cell_pool.iter().find(|r| same_point(&r.point, p)).ok_or_else(|| format!("cell {}: design {d} point {name} {:?} is not in results/pool.json (run `irsmith characterise --set pool`)", n.cell, p.0))?;
                train.push((*r).clone());
            }
            let model = fit_cell_with(n, &train, FitOptions::CHOSEN)?;
            let worst = |set: &[&CellResult]| -> Result<Vec<(&'static str, f64, String)>, String> {
                let pairs: Vec<(CellResult, &CellResult)> = set.iter().map(|d| (model.predict(&d.point), *d)).collect();
                cell_worst_by_class(&pairs)
            };
            figs.push(DesignFigures { design: d, runs: pts.len(), selection: worst(&sel)?, edges: worst(&edg)?, dvends: worst(&ends)? });
        }
        let chosen = choose_design(&figs).expect("a design list");
        let _ = writeln!(s, "\n{} (its description names {})", n.cell, def.design);
        let classes: Vec<&str> = figs[0].selection.iter().map(|(c, _, _)| *c).collect();
        let _ = writeln!(s, "  {:<28} {:>4} {:>5}  {}", "design", "runs", "set", classes.iter().map(|c| format!("{:>9}", short(c))).collect::<Vec<_>>().join(" "));
        for f in &figs {
            let mark = if f.design == chosen.design { " *" } else { "" };
            for (set, w) in [("sel", &f.selection), ("edge", &f.edges), ("ends", &f.dvends)] {
                let name = if set == "sel" { format!("{}{mark}", f.design) } else { String::new() };
                let _ = writeln!(s, "  {:<28} {:>4} {:>5}  {}", name, if set == "sel" { f.runs.to_string() } else { String::new() }, set, w.iter().map(|(_, r, _)| format!("{r:>9.2}")).collect::<Vec<_>>().join(" "));
            }
        }
        let worst_at = chosen.selection.iter().chain(&chosen.edges).chain(&chosen.dvends).fold(None, |b: Option<&(&str, f64, String)>, x| match b {
            Some(b) if b.1 >= x.1 => Some(b),
            _ => Some(x),
        });
        if let Some((c, r, at)) = worst_at {
            let _ = writeln!(s, "  chosen: {} ({} runs), worst {r:.2} ({c} at {at}){}", chosen.design, chosen.runs, if chosen.worst() <= STUDY_MARGIN { "" } else { "; no design meets the rule, the least worst is taken" });
        }
        summary.push(format!("{}: {} ({} runs){}", n.cell, chosen.design, chosen.runs, if chosen.design == def.design { "" } else { "; NOT the design its description names: cells/<cell>.toml's training_design must follow" }));
    }
    let _ = writeln!(s, "\nchosen per cell:");
    for l in summary {
        let _ = writeln!(s, "  {l}");
    }
    Ok(s)
}

/// The margin the constraint study's rule asks of the selection set's
/// worst (a fraction of the limit), as the training design was chosen.
pub const STUDY_MARGIN: f64 = 0.8;

fn short(c: &str) -> &str {
    match c {
        "rise_transition" => "rise_tran",
        "fall_transition" => "fall_tran",
        "rise_power" => "rise_pow",
        "fall_power" => "fall_pow",
        "pin_capacitance" => "pin_cap",
        "input_rise_power" => "in_rise",
        "input_fall_power" => "in_fall",
        other => other,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_chosen_variant_is_what_fit_uses() {
        let c = &VARIANTS[CHOSEN];
        assert_eq!(c.opt, FitOptions::CHOSEN);
        let g = study_groups();
        let pts: Vec<_> = c.groups.iter().flat_map(|n| g.iter().find(|(m, _)| m == n).unwrap().1.clone()).collect();
        assert_eq!(pts, crate::doe::training_design());
    }

    /// The leakage study fits with the chosen weights and each split; its
    /// report's header calls the tables limit-weighted, which holds while
    /// the chosen weights are Weights::Limit (the options it used before it
    /// took them from FitOptions::CHOSEN).
    #[test]
    fn the_leakage_study_uses_the_chosen_weights() {
        for split in [LeakageSplit::Total, LeakageSplit::Parts, LeakageSplit::SupplyParts] {
            assert_eq!(FitOptions { leakage: split, ..FitOptions::CHOSEN }, FitOptions { weights: Weights::Limit, leakage: split });
        }
    }

    fn figs(design: &'static str, runs: usize, worst: f64) -> DesignFigures {
        let w = |r: f64| vec![("cell_fall", r, String::new()), ("leakage", r / 2.0, String::new())];
        DesignFigures { design, runs, selection: w(worst / 2.0), edges: w(worst), dvends: w(worst / 3.0) }
    }

    /// The rule takes the first design (in the list's order) whose worst
    /// over the three sets is within the margin, never a later smaller
    /// worst; with none within it, the least worst whatever the order of
    /// the list, the fewer runs on a tie; the worst is the greatest over
    /// the classes and sets, in either order.
    #[test]
    fn the_design_rule_takes_the_first_within_else_the_least_worst() {
        let a = figs("C21+F12", 33, 0.95);
        let b = figs("C21+L48", 69, 0.79);
        let c = figs("C21+F12+L96+V16", 145, 0.60);
        assert_eq!(choose_design(&[a.clone(), b.clone(), c.clone()]).unwrap().design, "C21+L48");
        assert_eq!(choose_design(&[a.clone(), c.clone(), b.clone()]).unwrap().design, "C21+F12+L96+V16");
        // Just within and just past the margin.
        let at = figs("C21+F12", 33, STUDY_MARGIN);
        assert_eq!(choose_design(&[at, c.clone()]).unwrap().design, "C21+F12");
        let past = figs("C21+F12", 33, STUDY_MARGIN + 1e-9);
        assert_eq!(choose_design(&[past, c.clone()]).unwrap().design, "C21+F12+L96+V16");
        // None within: the least worst, in both orders; a tie goes to fewer runs.
        let (x, y) = (figs("C21+F12", 33, 1.4), figs("L96+V16", 112, 1.1));
        assert_eq!(choose_design(&[x.clone(), y.clone()]).unwrap().design, "L96+V16");
        assert_eq!(choose_design(&[y.clone(), x.clone()]).unwrap().design, "L96+V16");
        let (p, q) = (figs("C21+F12+L48", 81, 1.1), figs("L96+V16", 112, 1.1));
        assert_eq!(choose_design(&[q.clone(), p.clone()]).unwrap().design, "C21+F12+L48");
        assert_eq!(choose_design(&[p, q]).unwrap().design, "C21+F12+L48");
        assert!(choose_design(&[]).is_none());
        // The worst is the greatest of every class and set, in either order.
        let mut f = figs("C21+F12", 33, 0.5);
        f.dvends[1].1 = 0.9;
        assert_eq!(f.worst(), 0.9);
        f.dvends.reverse();
        assert_eq!(f.worst(), 0.9);
        let mut nan = figs("C21+F12", 33, 0.5);
        nan.edges[0].1 = f64::NAN;
        assert_eq!(nan.worst(), f64::INFINITY, "an undecided ratio is never within the margin");
        assert_eq!(choose_design(&[nan, figs("L96+V16", 112, 1.3)]).unwrap().design, "L96+V16");
    }
}
