//! A latch's timing constraints as Eq. (1) responses: every entry of its
//! setup_falling and hold_falling tables (rise_constraint and
//! fall_constraint) and of each data edge's min_pulse_width column, fitted
//! as the change from the nominal value (as the delays of Eq. (4) are),
//! each training value weighted by 1 / allowed^2 under the delay limit
//! (5 % or 2 ps) that the held-out check judges constraints by.
//!
//! The written min_pulse_width is the greater of the two data edges' widths
//! (sim::constraint::written_pulse_width), so each edge is
//! fitted on its own, sign kept, and the written value formed from the two
//! predictions: the greater of two smooth responses has a kink where they
//! cross, which one quadratic would not follow.
//!
//! A prediction is anchored at the characterised nominal constraints: at
//! the nominal point it is that run exactly.
use super::model::{change, limit_weights, Beta, TableModel};
use crate::deck::constraint::Kind;
use crate::fit::fit_weighted;
use crate::point::Coded;
use crate::sim::constraint::{written_pulse_width, CellConstraints};
use crate::table::Table;
use serde::{Deserialize, Serialize};

/// One setup or hold group's two tables.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ConstraintTables {
    /// setup_falling or hold_falling.
    pub timing_type: String,
    pub rise_constraint: TableModel,
    pub fall_constraint: TableModel,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ConstraintModel {
    /// The characterised constraints at the nominal point.
    pub nominal: CellConstraints,
    pub tables: Vec<ConstraintTables>,
    /// min_pulse_width of each data edge, over the enable's transition.
    pub mpw_data_rise: TableModel,
    pub mpw_data_fall: TableModel,
    /// Training points (nominal included).
    pub n_points: usize,
    /// Adjusted R^2 of every response.
    pub adj_r2: Vec<f64>,
}

fn table_at(nominal: &Table, m: &TableModel, x: &Coded) -> Table {
    let mut t = nominal.clone();
    for (i, row) in t.values.iter_mut().enumerate() {
        for (j, v) in row.iter_mut().enumerate() {
            *v += change(&m.beta[i][j], x);
        }
    }
    t
}

impl ConstraintModel {
    /// The predicted constraints at `x` (the nominal run itself there).
    pub fn predict(&self, x: &Coded) -> Result<CellConstraints, String> {
        let mut c = self.nominal.clone();
        c.point = *x;
        for g in c.constraints.iter_mut() {
            let m = self.tables.iter().find(|t| t.timing_type == g.timing_type).ok_or_else(|| format!("cell {}: no model of {}", c.cell, g.timing_type))?;
            g.rise_constraint = table_at(&g.rise_constraint, &m.rise_constraint, x);
            g.fall_constraint = table_at(&g.fall_constraint, &m.fall_constraint, x);
        }
        let m = &mut c.min_pulse_width;
        m.data_rise = table_at(&m.data_rise, &self.mpw_data_rise, x);
        m.data_fall = table_at(&m.data_fall, &self.mpw_data_fall, x);
        m.rise_constraint = written_pulse_width(&m.data_rise, &m.data_fall).map_err(|e| format!("cell {} predicted at {:?}: {e}", c.cell, x.0))?;
        c.rounds = 0;
        c.probes = 0;
        c.widened = 0;
        Ok(c)
    }

    /// The fitted tables, named, in the order fit_constraints fits them:
    /// each group's rise_constraint then fall_constraint, then the two data
    /// edges' min_pulse_width columns.
    fn named_tables(&self) -> Vec<(String, &TableModel)> {
        let mut v: Vec<(String, &TableModel)> = Vec::new();
        for t in &self.tables {
            v.push((format!("{} rise_constraint", t.timing_type), &t.rise_constraint));
            v.push((format!("{} fall_constraint", t.timing_type), &t.fall_constraint));
        }
        v.push(("min_pulse_width (data rising)".into(), &self.mpw_data_rise));
        v.push(("min_pulse_width (data falling)".into(), &self.mpw_data_fall));
        v
    }

    /// The adjusted R^2 of every response split by table (named as
    /// named_tables), in the order fit_constraints recorded them; a model
    /// whose count of values is not its count of fitted entries is an error
    /// naming the cell (the split would give a table another's values).
    pub fn adj_r2_by_table(&self) -> Result<Vec<(String, Vec<f64>)>, String> {
        let named = self.named_tables();
        let sizes: Vec<usize> = named.iter().map(|(_, m)| m.beta.iter().map(|r| r.len()).sum()).collect();
        let want: usize = sizes.iter().sum();
        if want != self.adj_r2.len() {
            return Err(format!("cell {}: the constraint model holds {} adjusted R^2 values for {want} fitted constraint entries", self.nominal.cell, self.adj_r2.len()));
        }
        let mut at = 0;
        Ok(named
            .into_iter()
            .zip(sizes)
            .map(|((name, _), n)| {
                let v = self.adj_r2[at..at + n].to_vec();
                at += n;
                (name, v)
            })
            .collect())
    }
}

/// The same grids, table by table, or an error naming the run.
fn same_grid(a: &Table, b: &Table, what: &str) -> Result<(), String> {
    if a.index_1 != b.index_1 || a.index_2 != b.index_2 || a.values.len() != b.values.len() || a.values.iter().zip(&b.values).any(|(r, s)| r.len() != s.len()) {
        return Err(format!("{what}: not on the nominal run's grid"));
    }
    Ok(())
}

/// Fit every constraint entry of one latch from its nominal run and its
/// training runs (none of them a hold-out or selection point).
pub fn fit_constraints(nominal: &CellConstraints, training: &[CellConstraints]) -> Result<ConstraintModel, String> {
    super::model::check_training(&nominal.cell, training.iter().map(|t| (t.cell.as_str(), &t.point)), "constraint fit", "constraints")?;
    let mut runs: Vec<&CellConstraints> = training.iter().collect();
    if !runs.iter().any(|r| r.point == nominal.point) {
        runs.push(nominal);
    }
    let points: Vec<Coded> = runs.iter().map(|r| r.point).collect();
    let mut adj = Vec::new();
    // One table of every run: each grid point its own response.
    let mut fit_table = |get: &dyn Fn(&CellConstraints) -> Option<Table>, what: &str| -> Result<TableModel, String> {
        let t0 = get(nominal).ok_or_else(|| format!("cell {}: the nominal run has no {what}", nominal.cell))?;
        let ts: Vec<Table> = runs.iter().map(|r| get(r).ok_or_else(|| format!("cell {}: the run at {:?} has no {what}", r.cell, r.point.0))).collect::<Result<_, _>>()?;
        for (r, t) in runs.iter().zip(&ts) {
            same_grid(t, &t0, &format!("cell {} {what} at {:?}", r.cell, r.point.0))?;
        }
        let mut beta: Vec<Vec<Beta>> = Vec::new();
        for (i, row) in t0.values.iter().enumerate() {
            let mut out = Vec::new();
            for (j, v0) in row.iter().enumerate() {
                let full: Vec<f64> = ts.iter().map(|t| t.values[i][j]).collect();
                let y: Vec<f64> = full.iter().map(|v| v - v0).collect();
                let q = fit_weighted(&points, &y, &limit_weights("delay", &full)).map_err(|e| format!("cell {} {what} ({i},{j}): {e}", nominal.cell))?;
                adj.push(q.adj_r2);
                out.push(q.beta.to_vec());
            }
            beta.push(out);
        }
        Ok(TableModel { beta })
    };
    // The order of the fits below is the order adj_r2_by_table splits
    // their adjusted R^2 in (named_tables).
    let mut tables = Vec::new();
    for kind in [Kind::Setup, Kind::Hold] {
        let tt = kind.timing_type();
        let rise = fit_table(&|c: &CellConstraints| c.table(kind, true).cloned(), &format!("{tt} rise_constraint"))?;
        let fall = fit_table(&|c: &CellConstraints| c.table(kind, false).cloned(), &format!("{tt} fall_constraint"))?;
        tables.push(ConstraintTables { timing_type: tt.to_string(), rise_constraint: rise, fall_constraint: fall });
    }
    let mpw_data_rise = fit_table(&|c: &CellConstraints| Some(c.min_pulse_width.data_rise.clone()), "min_pulse_width (data rising)")?;
    let mpw_data_fall = fit_table(&|c: &CellConstraints| Some(c.min_pulse_width.data_fall.clone()), "min_pulse_width (data falling)")?;
    Ok(ConstraintModel { nominal: nominal.clone(), tables, mpw_data_rise, mpw_data_fall, n_points: points.len(), adj_r2: adj })
}

#[cfg(test)]
pub mod tests {
    use super::*;

    /// Synthetic constraints of dlxtp_1 at `x`: every entry a quadratic in
    /// x with a cross term, different at every grid point.
    pub fn synthetic_at(x: &Coded) -> CellConstraints {
        let latch = crate::cells::find("dlxtp_1").unwrap();
        let mut c = crate::predict::liberty_out::tests::synthetic_constraints(latch);
        c.point = *x;
        let f = |k: f64| 1e-12 * (20.0 * x.0[0] - 7.0 * x.0[1] + 3.0 * x.0[0] * x.0[1] + 5.0 * x.0[2] * x.0[2] + k * x.0[4]);
        for (g, grp) in c.constraints.iter_mut().enumerate() {
            for (s, t) in [&mut grp.rise_constraint, &mut grp.fall_constraint].into_iter().enumerate() {
                for (i, row) in t.values.iter_mut().enumerate() {
                    for (j, v) in row.iter_mut().enumerate() {
                        *v += f((g * 100 + s * 10 + i * 3 + j) as f64);
                    }
                }
            }
        }
        let m = &mut c.min_pulse_width;
        for (s, t) in [&mut m.data_rise, &mut m.data_fall].into_iter().enumerate() {
            for (i, row) in t.values.iter_mut().enumerate() {
                row[0] += f((s * 7 + i) as f64) * if s == 0 { 1.0 } else { -2.0 };
            }
        }
        m.rise_constraint = written_pulse_width(&m.data_rise, &m.data_fall).unwrap();
        c
    }

    /// Constraints that are quadratic in x are followed exactly off the
    /// design, the nominal point gives the nominal run, and the written
    /// min_pulse_width is the greater edge of the predictions.
    #[test]
    fn a_quadratic_constraint_is_followed_and_nominal_is_exact() {
        let design = crate::doe::constraint_training_design();
        let nominal = synthetic_at(&Coded::NOMINAL);
        let train: Vec<CellConstraints> = design.iter().map(synthetic_at).collect();
        let m = fit_constraints(&nominal, &train).unwrap();
        assert_eq!(m.n_points, design.len() + 1);
        assert_eq!(m.predict(&Coded::NOMINAL).unwrap().constraints, nominal.constraints);
        let x = Coded([0.37, -0.81, 0.5, -0.2, 0.9, 0.1]);
        let want = synthetic_at(&x);
        let got = m.predict(&x).unwrap();
        for (a, b) in got.constraints.iter().zip(&want.constraints) {
            for (p, q) in [(&a.rise_constraint, &b.rise_constraint), (&a.fall_constraint, &b.fall_constraint)] {
                for (r, s) in p.values.iter().flatten().zip(q.values.iter().flatten()) {
                    assert!((r - s).abs() < 1e-16, "{} {r} {s}", a.timing_type);
                }
            }
        }
        let g = &got.min_pulse_width;
        for i in 0..g.rise_constraint.values.len() {
            let (r, f) = (g.data_rise.values[i][0], g.data_fall.values[i][0]);
            assert_eq!(g.rise_constraint.values[i][0], r.max(f).max(0.0));
            assert!((g.rise_constraint.values[i][0] - want.min_pulse_width.rise_constraint.values[i][0]).abs() < 1e-16);
        }
    }

    /// The adjusted R^2 split by table lands on the table it was fitted
    /// for: a cubic term planted in hold_falling fall_constraint alone
    /// lowers that table's values and no other's (each of them an exact
    /// quadratic, adjusted R^2 1); a model with a value too few or too
    /// many is an error naming the cell.
    #[test]
    fn adj_r2_by_table_follows_the_fit_order() {
        let design = crate::doe::constraint_training_design();
        let nominal = synthetic_at(&Coded::NOMINAL);
        let plant = |x: &Coded| {
            let mut c = synthetic_at(x);
            let g = c.constraints.iter_mut().find(|g| g.timing_type == "hold_falling").unwrap();
            for v in g.fall_constraint.values.iter_mut().flatten() {
                *v += 30e-12 * x.0[0].powi(3);
            }
            c
        };
        let train: Vec<CellConstraints> = design.iter().map(plant).collect();
        let m = fit_constraints(&nominal, &train).unwrap();
        let by = m.adj_r2_by_table().unwrap();
        let names: Vec<&str> = by.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, ["setup_falling rise_constraint", "setup_falling fall_constraint", "hold_falling rise_constraint", "hold_falling fall_constraint", "min_pulse_width (data rising)", "min_pulse_width (data falling)"]);
        assert_eq!(by.iter().map(|(_, v)| v.len()).collect::<Vec<_>>(), [9, 9, 9, 9, 3, 3]);
        for (name, v) in &by {
            if name == "hold_falling fall_constraint" {
                assert!(v.iter().all(|a| *a < 0.999), "{name}: {v:?}");
            } else {
                assert!(v.iter().all(|a| (a - 1.0).abs() < 1e-9), "{name}: {v:?}");
            }
        }
        for n in [m.adj_r2.len() - 1, m.adj_r2.len() + 1] {
            let mut bad = m.clone();
            bad.adj_r2.resize(n, 1.0);
            let e = bad.adj_r2_by_table().unwrap_err();
            assert!(e.contains("cell dlxtp_1") && e.contains(&format!("{n} adjusted R^2 values for 42")), "{e}");
        }
    }

    /// A hold-out or selection point offered to the fit is refused, and a
    /// run on another grid is an error naming the table.
    #[test]
    fn held_out_points_and_other_grids_are_refused() {
        let nominal = synthetic_at(&Coded::NOMINAL);
        let mut train: Vec<CellConstraints> = crate::doe::constraint_training_design().iter().map(synthetic_at).collect();
        let mut bad = train.clone();
        bad.push(synthetic_at(&crate::doe::holdout_points()[3]));
        assert!(fit_constraints(&nominal, &bad).unwrap_err().contains("hold-out point"));
        let mut bad = train.clone();
        bad.push(synthetic_at(&crate::doe::selection_points()[0]));
        assert!(fit_constraints(&nominal, &bad).unwrap_err().contains("selection point"));
        train[4].constraints[1].fall_constraint.index_2[1] *= 1.5;
        let e = fit_constraints(&nominal, &train).unwrap_err();
        assert!(e.contains("hold_falling fall_constraint") && e.contains("not on the nominal run's grid"), "{e}");
    }
}
