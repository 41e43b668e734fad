//! The per-cell surrogate: an Eq. (1) quadratic for every response.
//!
//! Responses (the specification, item 3, and the paper's Eqs. (4) and (8)):
//! - delay change Td1 - Td0 at each table point (cell_rise, cell_fall);
//! - rise/fall transition at each table point;
//! - internal energy at each table point (rise_power, fall_power);
//! - rise/fall capacitance of each input pin;
//! - ln(I_leak / I_leak0) of each `when` state.
//!
//! A prediction is anchored at the simulated nominal run, as Eqs. (4) and (8)
//! are (the change is zero at the nominal point): every response is the
//! nominal value plus f(x) - f(x_nominal), and leakage is the nominal
//! leakage times exp(g(x) - g(x_nominal)). At the nominal point the written
//! Liberty is the characterised one; elsewhere the least-squares surface
//! moves it.
use crate::fit::{class_summary, fit_many, Quadratic, NTERMS};
use crate::point::Coded;
use crate::sim::result::{ArcResult, CellResult, Leakage, PinCap};
use crate::table::Table;
use serde::{Deserialize, Serialize};

pub type Beta = Vec<f64>;

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct TableModel {
    /// beta[i][j]: the 28 coefficients at grid point (i, j).
    pub beta: Vec<Vec<Beta>>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ArcModel {
    pub pin: String,
    /// Delay change from the nominal table.
    pub d_cell_rise: TableModel,
    pub d_cell_fall: TableModel,
    pub rise_transition: TableModel,
    pub fall_transition: TableModel,
    pub rise_power: TableModel,
    pub fall_power: TableModel,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct CellModel {
    pub cell: String,
    pub nominal: CellResult,
    pub arcs: Vec<ArcModel>,
    /// (pin, rise beta, fall beta)
    pub pin_caps: Vec<(String, Beta, Beta)>,
    /// (when, beta of ln(I/I0))
    pub leakage: Vec<(String, Beta)>,
    /// Adjusted R^2 per response, by class.
    pub adj_r2: Vec<(String, Vec<f64>)>,
    pub n_points: usize,
}

/// The table responses in the order of ArcModel's fields: (Liberty table,
/// response class, fitted as the change from nominal).
const RESPONSE_TABLES: [(&str, &str, bool); 6] = [
    ("cell_rise", "delay", true),
    ("cell_fall", "delay", true),
    ("rise_transition", "transition", false),
    ("fall_transition", "transition", false),
    ("rise_power", "energy", false),
    ("fall_power", "energy", false),
];

/// The response classes reported with adjusted R^2.
pub const CLASSES: [&str; 5] = ["delay", "transition", "energy", "pin_capacitance", "leakage"];

pub fn eval(beta: &[f64], x: &Coded) -> f64 {
    let t = crate::fit::terms(&x.0);
    beta.iter().zip(t.iter()).map(|(b, t)| b * t).sum()
}

/// f(x) - f(x_nominal): the fitted change from the nominal point.
pub fn change(beta: &[f64], x: &Coded) -> f64 {
    eval(beta, x) - eval(beta, &Coded::NOMINAL)
}

fn eval_table(nominal: &Table, m: &TableModel, x: &Coded) -> Table {
    let mut t = nominal.clone();
    for (i, row) in t.values.iter_mut().enumerate() {
        for (j, v) in row.iter_mut().enumerate() {
            *v += change(&m.beta[i][j], x);
        }
    }
    t
}

impl CellModel {
    /// Predicted responses at `x`.
    pub fn predict(&self, x: &Coded) -> CellResult {
        let n = &self.nominal;
        let arcs = self
            .arcs
            .iter()
            .map(|m| {
                let a = n.arc(&m.pin).expect("nominal has every modelled arc");
                ArcResult {
                    pin: m.pin.clone(),
                    cell_rise: eval_table(&a.cell_rise, &m.d_cell_rise, x),
                    cell_fall: eval_table(&a.cell_fall, &m.d_cell_fall, x),
                    rise_transition: eval_table(&a.rise_transition, &m.rise_transition, x),
                    fall_transition: eval_table(&a.fall_transition, &m.fall_transition, x),
                    rise_power: eval_table(&a.rise_power, &m.rise_power, x),
                    fall_power: eval_table(&a.fall_power, &m.fall_power, x),
                    rise_vpb_energy: None,
                    fall_vpb_energy: None,
                    out_after_input_rise: a.out_after_input_rise,
                    out_after_input_fall: a.out_after_input_fall,
                }
            })
            .collect();
        let pin_caps = self
            .pin_caps
            .iter()
            .map(|(p, r, f)| {
                let c0 = n.pin_caps.iter().find(|c| &c.pin == p).expect("nominal has every pin");
                PinCap { pin: p.clone(), rise: c0.rise + change(r, x), fall: c0.fall + change(f, x) }
            })
            .collect();
        let leakage = self
            .leakage
            .iter()
            .map(|(w, b)| {
                let i0 = n.leakage.iter().find(|l| &l.when == w).expect("nominal has every state").current;
                Leakage { when: w.clone(), current: i0 * change(b, x).exp(), vpb: None, devices: Vec::new() }
            })
            .collect();
        CellResult { cell: n.cell.clone(), point: *x, vdd: n.vdd, arcs, pin_caps, leakage }
    }
}

/// Fit every response of one cell from its nominal run and training runs.
/// `training` must not contain a hold-out or selection point (the caller's
/// contract, and checked here against both lists).
pub fn fit_cell(nominal: &CellResult, training: &[CellResult]) -> Result<CellModel, String> {
    for t in training {
        if crate::doe::is_holdout_point(&t.point) {
            return Err(format!("cell {}: a hold-out point {:?} was offered to the fit", nominal.cell, t.point.0));
        }
        if crate::doe::is_selection_point(&t.point) {
            return Err(format!("cell {}: a selection point {:?} was offered to the fit", nominal.cell, t.point.0));
        }
        if t.cell != nominal.cell {
            return Err(format!("cell {}: training result of cell {} mixed in", nominal.cell, t.cell));
        }
    }
    let mut runs: Vec<&CellResult> = training.iter().collect();
    if !runs.iter().any(|r| r.point == nominal.point) {
        runs.push(nominal);
    }
    let points: Vec<Coded> = runs.iter().map(|r| r.point).collect();
    // Gather every response as a column over the runs, remembering where it goes.
    let mut responses: Vec<Vec<f64>> = Vec::new();
    let mut class_of: Vec<&'static str> = Vec::new();
    let mut push = |v: Vec<f64>, class: &'static str, responses: &mut Vec<Vec<f64>>| {
        responses.push(v);
        class_of.push(class);
        responses.len() - 1
    };
    struct ArcIdx {
        pin: String,
        idx: [Vec<Vec<usize>>; 6],
    }
    let mut arc_idx = Vec::new();
    for a0 in &nominal.arcs {
        let arcs: Vec<&ArcResult> = runs
            .iter()
            .map(|r| r.arc(&a0.pin).ok_or_else(|| format!("cell {}: run at {:?} lacks arc {}", r.cell, r.point.0, a0.pin)))
            .collect::<Result<_, _>>()?;
        let n1 = a0.cell_rise.index_1.len();
        let n2 = a0.cell_rise.index_2.len();
        let mut idx: [Vec<Vec<usize>>; 6] = Default::default();
        for (q, slot) in idx.iter_mut().enumerate() {
            *slot = vec![vec![0; n2]; n1];
            for i in 0..n1 {
                for j in 0..n2 {
                    // Delays are fitted as the change from nominal (Eq. (4)),
                    // the rest as values.
                    let (name, class, delta) = RESPONSE_TABLES[q];
                    let v0 = if delta { a0.table(name).expect("table name").values[i][j] } else { 0.0 };
                    let col: Vec<f64> = arcs.iter().map(|a| a.table(name).expect("table name").values[i][j] - v0).collect();
                    slot[i][j] = push(col, class, &mut responses);
                }
            }
        }
        arc_idx.push(ArcIdx { pin: a0.pin.clone(), idx });
    }
    let mut cap_idx = Vec::new();
    for pc in &nominal.pin_caps {
        let get = |r: &CellResult| r.pin_caps.iter().find(|p| p.pin == pc.pin).cloned().ok_or_else(|| format!("cell {}: no pin capacitance of {}", r.cell, pc.pin));
        let caps: Vec<PinCap> = runs.iter().map(|r| get(r)).collect::<Result<_, _>>()?;
        let ri = push(caps.iter().map(|c| c.rise).collect(), "pin_capacitance", &mut responses);
        let fi = push(caps.iter().map(|c| c.fall).collect(), "pin_capacitance", &mut responses);
        cap_idx.push((pc.pin.clone(), ri, fi));
    }
    let mut leak_idx = Vec::new();
    for l0 in &nominal.leakage {
        let col: Vec<f64> = runs
            .iter()
            .map(|r| {
                r.leakage
                    .iter()
                    .find(|l| l.when == l0.when)
                    .map(|l| (l.current / l0.current).ln())
                    .ok_or_else(|| format!("cell {}: no leakage state {}", r.cell, l0.when))
            })
            .collect::<Result<_, _>>()?;
        leak_idx.push((l0.when.clone(), push(col, "leakage", &mut responses)));
    }
    let fits: Vec<Quadratic> = fit_many(&points, &responses).map_err(|e| format!("cell {}: {e}", nominal.cell))?;
    let beta = |k: usize| -> Beta { fits[k].beta.to_vec() };
    let table = |m: &Vec<Vec<usize>>| TableModel { beta: m.iter().map(|r| r.iter().map(|k| beta(*k)).collect()).collect() };
    let arcs = arc_idx
        .iter()
        .map(|a| ArcModel {
            pin: a.pin.clone(),
            d_cell_rise: table(&a.idx[0]),
            d_cell_fall: table(&a.idx[1]),
            rise_transition: table(&a.idx[2]),
            fall_transition: table(&a.idx[3]),
            rise_power: table(&a.idx[4]),
            fall_power: table(&a.idx[5]),
        })
        .collect();
    let mut adj: Vec<(String, Vec<f64>)> = CLASSES.iter().map(|c| (c.to_string(), Vec::new())).collect();
    for (k, f) in fits.iter().enumerate() {
        let slot = adj.iter_mut().find(|(c, _)| c == class_of[k]).expect("known class");
        slot.1.push(f.adj_r2);
    }
    debug_assert_eq!(NTERMS, 28);
    Ok(CellModel {
        cell: nominal.cell.clone(),
        nominal: nominal.clone(),
        arcs,
        pin_caps: cap_idx.into_iter().map(|(p, r, f)| (p, beta(r), beta(f))).collect(),
        leakage: leak_idx.into_iter().map(|(w, k)| (w, beta(k))).collect(),
        adj_r2: adj,
        n_points: points.len(),
    })
}

/// min and median adjusted R^2 of one class over several cells.
pub fn adj_r2_summary(models: &[CellModel], class: &str) -> Result<crate::fit::Summary, String> {
    let v: Vec<f64> = models.iter().flat_map(|m| m.adj_r2.iter().filter(|(c, _)| c == class).flat_map(|(_, v)| v.clone())).collect();
    class_summary(&v).map_err(|e| format!("adjusted R^2 of class {class}: {e}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn change_is_zero_at_nominal_and_follows_the_surface_elsewhere() {
        let mut beta = vec![0.0; NTERMS];
        beta[0] = 5.0; // intercept: cancels
        beta[3] = 2.0; // x3 (L ratio P), -1 at nominal
        beta[crate::fit::term_index(0, 1)] = 1.5;
        assert_eq!(change(&beta, &Coded::NOMINAL), 0.0);
        let x = Coded([1.0, 1.0, 0.0, -1.0, 0.0, 0.0]);
        // f(x) = 5 + 2*0 + 1.5*1*1 ; f(x0) = 5 + 2*(-1) + 0
        assert!((change(&beta, &x) - (1.5 + 2.0)).abs() < 1e-12);
    }
}
