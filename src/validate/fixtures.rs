//! Test support the product owns: synthetic models whose prediction is a
//! fixed synthetic result at every point, direct runs equal to those
//! predictions, and an output folder with model, results and verdicts for
//! a stage or a gate to read. Compiled for tests only.
use crate::cells::{self, CellDef};
use crate::deck::Kit;
use crate::flow::{self, Paths};
use crate::liberty;
use crate::predict::model::CellModel;
use crate::sim::result::CellResult;
use std::path::Path;
use crate::predict::model::{ArcModel, TableModel};
use crate::sim::characterise::NamedPoint;
use crate::sim::result::{ArcResult, Leakage, PinCap};
use crate::table::Table;

pub fn header() -> liberty::Header {
    // The kit's tt library is read once per test process: its header is
    // the same for every test, and the file is large.
    static HEADER: std::sync::OnceLock<liberty::Header> = std::sync::OnceLock::new();
    HEADER
        .get_or_init(|| {
            let kit = Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
            liberty::read_library(&kit.liberty_tt).unwrap().1
        })
        .clone()
}

/// A result of `def` whose table corners all differ. Every table has a
/// point where the absolute term of its limit rules (the smallest value:
/// delays under 40 ps, energies under 20 fJ) and one where the relative
/// term rules (the largest).
pub fn synthetic_cell(def: &CellDef) -> CellResult {
    let s: Vec<f64> = (0..7).map(|i| 0.01e-9 * (1.0 + i as f64)).collect();
    let l: Vec<f64> = (0..7).map(|j| 0.001e-12 * (1.0 + 2.0 * j as f64)).collect();
    let t = |base: f64, a: f64, b: f64| Table::new(s.clone(), l.clone(), (0..7).map(|i| (0..7).map(|j| base + a * i as f64 + b * j as f64 + 1e-3 * base * (i * j) as f64).collect()).collect());
    let arc = |a: &crate::cells::ArcSpec, k: f64| ArcResult {
        pin: a.pin.into(),
        when: a.when(),
        sense: a.sense.liberty().into(),
        cell_rise: t(10e-12 * k, 20e-12, 30e-12),
        cell_fall: t(8e-12 * k, 15e-12, 25e-12),
        rise_transition: t(6e-12 * k, 10e-12, 40e-12),
        fall_transition: t(5e-12 * k, 9e-12, 35e-12),
        rise_power: t(2e-15 * k, 2e-15, 3e-15),
        fall_power: t(-10e-15 * k, 0.5e-15, -3e-15),
        rise_vpb_energy: None,
        fall_vpb_energy: None,
        out_after_input_rise: 1.8 * a.sense.settled_levels().0,
        out_after_input_fall: 1.8 * a.sense.settled_levels().1,
    };
    CellResult {
        cell: def.name.into(),
        point: crate::point::Coded::NOMINAL,
        vdd: 1.8,
        arcs: def.arcs().iter().enumerate().map(|(k, a)| arc(a, 1.0 + 0.3 * k as f64)).collect(),
        input_power: def
            .holds()
            .iter()
            .enumerate()
            .map(|(k, h)| {
                let col = |base: f64| Table::new(s.clone(), vec![l[0]], (0..7).map(|i| vec![base * (1.0 + 0.01 * i as f64) * (1.0 + 0.1 * k as f64)]).collect());
                crate::sim::result::InputPower { pin: h.pin.into(), when: h.when(), output_high: h.out, rise_power: col(-3e-15), fall_power: col(4e-15) }
            })
            .collect(),
        pin_caps: def.inputs.iter().enumerate().map(|(k, p)| PinCap { pin: p.to_string(), rise: 2.4e-15 + 0.1e-15 * k as f64, fall: 2.3e-15 - 0.1e-15 * k as f64 }).collect(),
        leakage: def.leakage_states().into_iter().enumerate().map(|(k, (_, w))| Leakage { when: w, current: 1e-12 * 10f64.powi((k % 4) as i32), vpb: None, devices: vec![] }).collect(),
    }
}

/// The nand2_1 result (states !A&!B .. A&B at 1 pA .. 1 nA).
pub fn synthetic() -> CellResult {
    synthetic_cell(cells::find("nand2_1").unwrap())
}

/// A model of every cell of the cell set whose prediction is its
/// synthetic result at every point (every coefficient 0).
pub fn models() -> Vec<CellModel> {
    let zero = || vec![0.0; crate::fit::NTERMS];
    let table = || TableModel { beta: vec![vec![zero(); 7]; 7] };
    let column = || TableModel { beta: vec![vec![zero(); 1]; 7] };
    cells::all()
        .iter()
        .map(|def| CellModel {
            cell: def.name.into(),
            nominal: synthetic_cell(def),
            arcs: def.arcs().iter().map(|a| ArcModel { pin: a.pin.to_string(), when: a.when(), d_cell_rise: table(), d_cell_fall: table(), rise_transition: table(), fall_transition: table(), rise_power: table(), fall_power: table() }).collect(),
            input_power: def.holds().iter().map(|h| crate::predict::model::InputPowerModel { pin: h.pin.to_string(), when: h.when(), rise_power: column(), fall_power: column() }).collect(),
            pin_caps: def.inputs.iter().map(|p| (p.to_string(), zero(), zero())).collect(),
            leakage: {
                let nominal = synthetic_cell(def);
                nominal.leakage.iter().map(|l| crate::predict::model::LeakageModel { when: l.when.clone(), parts: vec![crate::predict::model::LeakagePart { part: "total".into(), nominal: l.current, beta: zero() }] }).collect()
            },
            adj_r2: vec![],
            n_points: 146,
            design: crate::doe::DEFAULT_DESIGN.into(),
            constraints: def.latch.as_ref().map(|_| {
                let nominal = crate::predict::liberty_out::tests::synthetic_constraints(def);
                let t = |n1: usize, n2: usize| TableModel { beta: vec![vec![zero(); n2]; n1] };
                crate::predict::constraint_model::ConstraintModel {
                    tables: nominal.constraints.iter().map(|c| crate::predict::constraint_model::ConstraintTables { timing_type: c.timing_type.clone(), rise_constraint: t(3, 3), fall_constraint: t(3, 3) }).collect(),
                    mpw_data_rise: t(3, 1),
                    mpw_data_fall: t(3, 1),
                    nominal,
                    n_points: 0,
                    adj_r2: vec![],
                }
            }),
        })
        .collect()
}

/// Direct runs equal to each model's prediction at `points`, cell by
/// cell.
pub fn runs_at(models: &[CellModel], points: &[NamedPoint]) -> Vec<CellResult> {
    models.iter().flat_map(|m| points.iter().map(move |p| m.predict(&p.point))).collect()
}

/// Direct constraint runs equal to each latch model's prediction at
/// `points`.
pub fn cons_at(models: &[CellModel], points: &[NamedPoint]) -> Vec<crate::sim::constraint::CellConstraints> {
    models.iter().filter_map(|m| m.constraints.as_ref()).flat_map(|c| points.iter().map(move |p| c.predict(&p.point).unwrap())).collect()
}

/// An output and project folder for a gate: the cells' netlists, an
/// UNMET.md with `unmet_rows` in its left-out table, the models, the
/// held-out and corner runs equal to the predictions (changed by
/// `plant`), and verdicts made from `verdict_sets` (the runs before
/// `plant` when None).
pub struct GateCase {
    pub dir: std::path::PathBuf,
    pub paths: Paths,
}

impl Drop for GateCase {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.dir);
    }
}

pub fn gate_case(name: &str, unmet_rows: &[&str], models: &[CellModel], plant: &dyn Fn(&str, &mut Vec<CellResult>), verdicts_from_planted: bool) -> GateCase {
    gate_case_with(name, unmet_rows, models, plant, &|_, _| {}, verdicts_from_planted)
}

/// gate_case with a plant in the latches' direct constraint runs too.
pub fn gate_case_with(name: &str, unmet_rows: &[&str], models: &[CellModel], plant: &dyn Fn(&str, &mut Vec<CellResult>), plant_cons: &dyn Fn(&str, &mut Vec<crate::sim::constraint::CellConstraints>), verdicts_from_planted: bool) -> GateCase {
    gate_case_scoped(name, unmet_rows, models, plant, plant_cons, verdicts_from_planted, crate::scope::Scope::All)
}

/// gate_case_with for a model of sample `scope`: the model file's
/// header names it, and the set results hold the scope's cells only (as
/// `validate` writes them for that model).
#[allow(clippy::too_many_arguments)]
pub fn gate_case_scoped(name: &str, unmet_rows: &[&str], models: &[CellModel], plant: &dyn Fn(&str, &mut Vec<CellResult>), plant_cons: &dyn Fn(&str, &mut Vec<crate::sim::constraint::CellConstraints>), verdicts_from_planted: bool, scope: crate::scope::Scope) -> GateCase {
    use super::{judge_sets, SetRuns};
    // The results hold the scope's cells and the model's (a planted
    // model of other cells than its scope's is judged on its runs).
    let mut in_scope: Vec<&str> = scope.cells().unwrap().iter().map(|c| c.name).collect();
    in_scope.extend(models.iter().map(|m| m.cell.as_str()));
    let dir = std::env::temp_dir().join(format!("irsmith-gate-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    let root = dir.join("root");
    std::fs::create_dir_all(&root).unwrap();
    for d in ["cells", "tests"] {
        std::os::unix::fs::symlink(Path::new(env!("CARGO_MANIFEST_DIR")).join(d), root.join(d)).unwrap();
    }
    let mut unmet = String::from("# UNMET\n\n## Left out of the written library\n\n| cell | entry | measured worst error | limit |\n|---|---|---|---|\n");
    for r in unmet_rows {
        unmet.push_str(r);
        unmet.push('\n');
    }
    std::fs::write(root.join("UNMET.md"), unmet).unwrap();
    let paths = Paths::new(&root, &dir.join("out"), &dir.join("cache"));
    let mut mf = crate::predict::model_file::file_for_test(models.to_vec());
    mf.header.sample = scope;
    let text = serde_json::to_string(&mf).unwrap();
    flow::write_atomic(&paths.model(), &text).unwrap();
    let hash = crate::sim::cache::sha256_hex(text.as_bytes());
    let all = self::models();
    let mut sets = Vec::new();
    for s in crate::validate::verdicts::VERDICT_SETS {
        let points = flow::point_set(s).unwrap();
        let clean = runs_at(&all, &points);
        let clean: Vec<CellResult> = clean.into_iter().filter(|r| in_scope.contains(&r.cell.as_str())).collect();
        let mut planted = clean.clone();
        plant(s, &mut planted);
        flow::write_atomic(&paths.results(s), &serde_json::to_string(&planted).unwrap()).unwrap();
        let direct = if verdicts_from_planted { planted } else { clean };
        let direct: Vec<CellResult> = direct.into_iter().filter(|r| models.iter().any(|m| m.cell == r.cell)).collect();
        let clean_cons: Vec<crate::sim::constraint::CellConstraints> = cons_at(&all, &points).into_iter().filter(|c| in_scope.contains(&c.cell.as_str())).collect();
        let mut planted_cons = clean_cons.clone();
        plant_cons(s, &mut planted_cons);
        flow::write_atomic(&flow::constraints_path(&paths, s), &serde_json::to_string(&planted_cons).unwrap()).unwrap();
        let cons = if verdicts_from_planted { planted_cons } else { clean_cons };
        let constraints = cons.into_iter().filter(|c| models.iter().any(|m| m.cell == c.cell)).collect();
        sets.push(SetRuns { set: s.to_string(), points, direct, constraints });
    }
    if !models.is_empty() {
        // The verdicts of clean runs depend on the model text and the runs
        // alone, which the same models and scope make the same: judged once
        // per test process for each (planted verdicts are judged each time).
        type Key = (String, String);
        static CLEAN: std::sync::OnceLock<std::sync::Mutex<Vec<(Key, crate::validate::verdicts::VerdictsFile)>>> = std::sync::OnceLock::new();
        let key: Key = (hash.clone(), format!("{scope:?} {in_scope:?}"));
        let memo = CLEAN.get_or_init(Default::default);
        let known = if verdicts_from_planted { None } else { memo.lock().unwrap().iter().find(|(k, _)| *k == key).map(|(_, v)| v.clone()) };
        let v = match known {
            Some(v) => v,
            None => {
                let v = judge_sets(models, &hash, &header(), &dir.join("work"), &sets).unwrap();
                if !verdicts_from_planted {
                    memo.lock().unwrap().push((key, v.clone()));
                }
                v
            }
        };
        flow::write_atomic(&crate::validate::verdicts::verdicts_path(&paths), &serde_json::to_string(&v).unwrap()).unwrap();
    } else {
        let mut v = crate::validate::verdicts::tests::verdicts_for(&[], &hash, &[]);
        v.verdicts.clear();
        flow::write_atomic(&crate::validate::verdicts::verdicts_path(&paths), &serde_json::to_string(&v).unwrap()).unwrap();
    }
    GateCase { dir, paths }
}
