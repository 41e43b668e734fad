//! The per-cell surrogate: an Eq. (1) quadratic for every response.
//!
//! Responses (the specification, item 3, and the paper's Eqs. (4) and (8)):
//! - delay change Td1 - Td0 at each table point (cell_rise, cell_fall);
//! - rise/fall transition at each table point;
//! - internal energy at each table point (rise_power, fall_power);
//! - rise/fall capacitance of each input pin;
//! - ln(I_leak / I_leak0) of each `when` state, per part: the state's
//!   current is split into the parts the operating point gives (the
//!   junction currents and the GIDL of every device, and the channel
//!   current, which is the rest), each fitted as ln of itself, and summed.
//!   Why: at the high-Vth, long-L end of the range the channel current of
//!   the states with every PMOS off falls to a few pA, where GIDL (about
//!   1.4 pA a device, nearly flat over the range) is a third of the total;
//!   ln of the sum then bends where the quadratic cannot follow (chosen on
//!   the selection set: reports/irsmith.md, "Surrogate study").
//!
//! Table responses and pin capacitances are fitted by weighted linear
//! least squares, each training value weighted by 1 / allowed^2, allowed
//! being the specification's held-out limit at that value (delay 5 % or
//! 2 ps, energy 5 % or 1 fJ, capacitance 5 %): the fit minimises the squared
//! error in units of the limit it is judged by. Why: the delays at the
//! slowest slew swing through zero (about -140 ps to +260 ps over the
//! range), where the 2 ps floor rules; unweighted least squares spends its
//! fit on the large values, where 5 % allows up to 13 ps (chosen on the
//! selection set, same report).
//!
//! A prediction is anchored at the simulated nominal run, as Eqs. (4) and (8)
//! are (the change is zero at the nominal point): every response is the
//! nominal value plus f(x) - f(x_nominal), and leakage is the nominal
//! leakage times exp(g(x) - g(x_nominal)). At the nominal point the written
//! Liberty is the characterised one; elsewhere the least-squares surface
//! moves it.
use crate::limits::{DELAY_LIMIT, ENERGY_LIMIT, PIN_CAP_LIMIT};
use crate::fit::{class_summary, fit_many, fit_weighted, Quadratic, NTERMS};
use crate::point::Coded;
use crate::sim::result::{ArcResult, CellResult, InputPower, Leakage, PinCap};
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
    pub when: Option<String>,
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
    pub input_power: Vec<InputPowerModel>,
    /// (pin, rise beta, fall beta)
    pub pin_caps: Vec<(String, Beta, Beta)>,
    /// Per `when` state, the parts of its current, each fitted apart.
    pub leakage: Vec<LeakageModel>,
    /// Adjusted R^2 per response, by class.
    pub adj_r2: Vec<(String, Vec<f64>)>,
    pub n_points: usize,
    /// The training design it was fitted on (crate::doe::design_points), as
    /// the cell's description named it when `fit` ran.
    pub design: String,
    /// A latch's timing constraints (their own training design: absent
    /// from every other cell's model).
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub constraints: Option<super::constraint_model::ConstraintModel>,
}

/// Input-pin power of one holding vector: rise_power and fall_power over
/// the input transition, each point its own Eq. (1) response.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct InputPowerModel {
    pub pin: String,
    pub when: Option<String>,
    pub rise_power: TableModel,
    pub fall_power: TableModel,
}

impl ArcModel {
    pub fn label(&self) -> String {
        crate::cells::label_with_when(&self.pin, &self.when)
    }
}

impl InputPowerModel {
    pub fn label(&self) -> String {
        crate::cells::label_with_when(&self.pin, &self.when)
    }
}

/// One leakage state: I(x) = sum over parts of I0_part * exp(g(x) - g(x0)).
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct LeakageModel {
    pub when: String,
    pub parts: Vec<LeakagePart>,
}

/// One part of a state's current: its nominal value (A) and the beta of
/// ln(I_part / I_part0).
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct LeakagePart {
    pub part: String,
    pub nominal: f64,
    pub beta: Beta,
}

/// How a state's leakage is fitted: ln of its total, ln of each of its
/// parts (channel, junction, GIDL), or ln of each part with the channel
/// part split further by the supply devices it flows through.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum LeakageSplit {
    Total,
    Parts,
    SupplyParts,
}

/// A supply device whose nominal channel current is below this (1 fA, a
/// thousandth of the specification's 1 pA floor) gets no part of its own:
/// its share goes to the largest part (such currents are a device with no
/// voltage across it, numerical noise that may be exactly zero in a run).
pub const SUPPLY_PART_FLOOR: f64 = 1e-15;

/// The parts a state's current is split into, from the operating point's
/// device currents: (name, value). The channel part is the total less the
/// junction currents and the GIDL of every device, so the parts sum to the
/// measured current exactly.
pub fn leakage_parts(l: &Leakage) -> [(&'static str, f64); 3] {
    let junction = l.junction();
    let gidl = l.gidl();
    [("channel", l.current - junction - gidl), ("junction", junction), ("gidl", gidl)]
}

/// The supply devices (drain or source on VPWR) that get a channel part of
/// their own in a state, from its nominal run: those at or above
/// SUPPLY_PART_FLOOR, largest first (ties by name). Empty when none.
pub fn supply_part_devices(l0: &Leakage) -> Vec<String> {
    let mut v: Vec<(&str, f64)> = l0.devices.iter().filter(|d| d.supply && d.id.abs() >= SUPPLY_PART_FLOOR).map(|d| (d.device.as_str(), d.id.abs())).collect();
    v.sort_by(|a, b| b.1.total_cmp(&a.1).then(a.0.cmp(b.0)));
    v.into_iter().map(|(d, _)| d.to_string()).collect()
}

/// A state's parts under `split`: for SupplyParts, the channel part is
/// divided among `devices` (supply_part_devices of the nominal run) in
/// proportion to each one's |id| among every supply device's, the shares
/// of the others going to the first (largest); the parts still sum to the
/// measured current. Why: a state can leak through an off PMOS and through
/// an off NMOS fed by an on PMOS at once (xnor2_1 A&!B), two currents that
/// move in opposite directions with dVth P and dVth N; ln of their sum
/// bends where the quadratic cannot follow, each alone does not (chosen on
/// the selection set: reports/irsmith.md, "Leakage by supply device").
pub fn split_leakage(l: &Leakage, split: LeakageSplit, devices: &[String]) -> Result<Vec<(String, f64)>, String> {
    match split {
        LeakageSplit::Total => Ok(vec![("total".to_string(), l.current)]),
        LeakageSplit::Parts => Ok(leakage_parts(l).iter().map(|(n, v)| (n.to_string(), *v)).collect()),
        LeakageSplit::SupplyParts => {
            let [(_, channel), junction, gidl] = leakage_parts(l);
            let mut out = Vec::new();
            if devices.is_empty() {
                out.push(("channel".to_string(), channel));
            } else {
                let all: f64 = l.devices.iter().filter(|d| d.supply).map(|d| d.id.abs()).sum();
                if !(all > 0.0) {
                    return Err(format!("leakage state {}: no supply device carries a channel current, so the channel part cannot be split", l.when));
                }
                let id = |name: &str| -> Result<f64, String> { l.devices.iter().find(|d| d.device == name && d.supply).map(|d| d.id.abs()).ok_or_else(|| format!("leakage state {}: no supply device {name}", l.when)) };
                let mut kept = 0.0;
                let mut shares = Vec::new();
                for d in devices {
                    let v = id(d)?;
                    kept += v;
                    shares.push(v);
                }
                shares[0] += all - kept;
                for (d, v) in devices.iter().zip(shares) {
                    out.push((format!("channel {d}"), channel * v / all));
                }
            }
            out.push((junction.0.to_string(), junction.1));
            out.push((gidl.0.to_string(), gidl.1));
            Ok(out)
        }
    }
}

impl LeakageModel {
    pub fn predict(&self, x: &Coded) -> f64 {
        self.parts.iter().map(|p| p.nominal * change(&p.beta, x).exp()).sum()
    }
}

/// Weights of a table response's training values: 1 / allowed^2 under the
/// class's held-out limit (the fit minimises the error in units of the
/// limit). `values` are the full table values, not the change from nominal.
pub fn limit_weights(class: &str, values: &[f64]) -> Vec<f64> {
    let limit = match class {
        "delay" | "transition" => DELAY_LIMIT,
        "energy" => ENERGY_LIMIT,
        "pin_capacitance" => PIN_CAP_LIMIT,
        other => panic!("no held-out limit for response class {other}"),
    };
    values.iter().map(|v| 1.0 / limit.allowed(*v).powi(2)).collect()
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
/// "leakage" is the channel part of each state (or its total when the parts
/// are not split), the response of the paper's Eq. (8); "leakage_other" the
/// junction and GIDL parts.
/// "input_energy" is the input-pin power of the holding vectors.
pub const CLASSES: [&str; 7] = ["delay", "transition", "energy", "input_energy", "pin_capacitance", "leakage", "leakage_other"];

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
                let a = n.arc(&m.label()).expect("nominal has every modelled arc");
                ArcResult {
                    pin: m.pin.clone(),
                    when: m.when.clone(),
                    sense: a.sense.clone(),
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
        let input_power = self
            .input_power
            .iter()
            .map(|m| {
                let p = n.input_power(&m.label()).expect("nominal has every modelled input-pin power");
                InputPower {
                    pin: m.pin.clone(),
                    when: m.when.clone(),
                    output_high: p.output_high,
                    rise_power: eval_table(&p.rise_power, &m.rise_power, x),
                    fall_power: eval_table(&p.fall_power, &m.fall_power, x),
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
        let leakage = self.leakage.iter().map(|m| Leakage { when: m.when.clone(), current: m.predict(x), vpb: None, devices: Vec::new() }).collect();
        CellResult { cell: n.cell.clone(), point: *x, vdd: n.vdd, arcs, input_power, pin_caps, leakage }
    }
}

/// How `fit_cell_with` fits: the choices the surrogate study compares
/// (reports/irsmith.md, "Surrogate study"). `FitOptions::CHOSEN` is what
/// `irsmith fit` uses.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct FitOptions {
    /// How table and pin-capacitance responses are weighted.
    pub weights: Weights,
    /// How each leakage state is split before it is fitted in ln.
    pub leakage: LeakageSplit,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Weights {
    /// Plain least squares.
    Plain,
    /// Each training value weighted by 1 / allowed^2 (`limit_weights`).
    Limit,
    /// The delay tables (cell_rise, cell_fall) fitted toward the smallest
    /// worst error by Lawson's iteration (weights multiplied by each
    /// point's |residual| and renormalised, MINIMAX_ITERATIONS times, the
    /// fit with the smallest worst residual kept); the rest as `Limit`.
    Minimax,
}

/// Lawson iterations of `Weights::Minimax`.
pub const MINIMAX_ITERATIONS: usize = 60;

impl FitOptions {
    pub const CHOSEN: FitOptions = FitOptions { weights: Weights::Limit, leakage: LeakageSplit::SupplyParts };
}

/// Lawson's iteration toward the minimax (Chebyshev) fit of one response:
/// still Eq. (1) fitted by weighted linear least squares at every step.
fn minimax_fit(points: &[Coded], y: &[f64]) -> Result<Quadratic, crate::fit::FitError> {
    let n = y.len();
    let mut w = vec![1.0 / n as f64; n];
    let mut best: Option<(f64, Quadratic)> = None;
    for _ in 0..MINIMAX_ITERATIONS {
        let q = fit_weighted(points, y, &w)?;
        let r: Vec<f64> = points.iter().zip(y).map(|(p, v)| (q.predict(p) - v).abs()).collect();
        let worst = r.iter().cloned().fold(0.0, f64::max);
        if best.as_ref().is_none_or(|(b, _)| worst < *b) {
            best = Some((worst, q));
        }
        let next: Vec<f64> = w.iter().zip(&r).map(|(w, r)| w * r).collect();
        let sum: f64 = next.iter().sum();
        if !(sum > 0.0) {
            break;
        }
        // A floor keeps every weight positive (fit_weighted refuses zero).
        w = next.iter().map(|v| (v / sum).max(1e-12)).collect();
    }
    Ok(best.expect("at least one iteration").1)
}

/// Fit every response of one cell from its nominal run and training runs,
/// as `irsmith fit` does (FitOptions::CHOSEN).
pub fn fit_cell(nominal: &CellResult, training: &[CellResult]) -> Result<CellModel, String> {
    fit_cell_with(nominal, training, FitOptions::CHOSEN)
}

/// A fit's training runs (cell, point): none at a hold-out or selection
/// point, none of another cell. `fit` and `run` name the fit and a run in
/// the message.
pub fn check_training<'a>(cell: &str, training: impl Iterator<Item = (&'a str, &'a Coded)>, fit: &str, run: &str) -> Result<(), String> {
    for (c, p) in training {
        if crate::doe::is_holdout_point(p) {
            return Err(format!("cell {cell}: a hold-out point {:?} was offered to the {fit}", p.0));
        }
        if crate::doe::is_selection_point(p) {
            return Err(format!("cell {cell}: a selection point {:?} was offered to the {fit}", p.0));
        }
        if c != cell {
            return Err(format!("cell {cell}: {run} of cell {c} mixed in"));
        }
    }
    Ok(())
}

/// Fit every response of one cell from its nominal run and training runs.
/// `training` must not contain a hold-out or selection point (the caller's
/// contract, and checked here against both lists).
pub fn fit_cell_with(nominal: &CellResult, training: &[CellResult], opt: FitOptions) -> Result<CellModel, String> {
    check_training(&nominal.cell, training.iter().map(|t| (t.cell.as_str(), &t.point)), "fit", "training result")?;
    let mut runs: Vec<&CellResult> = training.iter().collect();
    if !runs.iter().any(|r| r.point == nominal.point) {
        runs.push(nominal);
    }
    let points: Vec<Coded> = runs.iter().map(|r| r.point).collect();
    // Gather every response as a column over the runs, remembering where it
    // goes, with its least-squares weights (None: unweighted).
    let mut responses: Vec<Vec<f64>> = Vec::new();
    let mut weights: Vec<Option<Vec<f64>>> = Vec::new();
    let mut class_of: Vec<&'static str> = Vec::new();
    let mut push = |v: Vec<f64>, w: Option<Vec<f64>>, class: &'static str, responses: &mut Vec<Vec<f64>>| {
        responses.push(v);
        weights.push(w);
        class_of.push(class);
        responses.len() - 1
    };
    struct ArcIdx {
        pin: String,
        when: Option<String>,
        idx: [Vec<Vec<usize>>; 6],
    }
    let mut arc_idx = Vec::new();
    let mut minimax: Vec<usize> = Vec::new();
    for a0 in &nominal.arcs {
        let arcs: Vec<&ArcResult> = runs
            .iter()
            .map(|r| r.arc(&a0.label()).ok_or_else(|| format!("cell {}: run at {:?} lacks arc {}", r.cell, r.point.0, a0.label())))
            .collect::<Result<_, _>>()?;
        let n1 = a0.cell_rise.index_1.len();
        let n2 = a0.cell_rise.index_2.len();
        let mut idx: [Vec<Vec<usize>>; 6] = Default::default();
        for (q, slot) in idx.iter_mut().enumerate() {
            *slot = vec![vec![0; n2]; n1];
            for i in 0..n1 {
                for j in 0..n2 {
                    // Delays are fitted as the change from nominal (Eq. (4)),
                    // the rest as values; the weights follow the full values.
                    let (name, class, delta) = RESPONSE_TABLES[q];
                    let v0 = if delta { a0.table(name).expect("table name").values[i][j] } else { 0.0 };
                    let full: Vec<f64> = arcs.iter().map(|a| a.table(name).expect("table name").values[i][j]).collect();
                    let w = (opt.weights != Weights::Plain).then(|| limit_weights(class, &full));
                    let k = push(full.iter().map(|v| v - v0).collect(), w, class, &mut responses);
                    if opt.weights == Weights::Minimax && class == "delay" {
                        minimax.push(k);
                    }
                    slot[i][j] = k;
                }
            }
        }
        arc_idx.push(ArcIdx { pin: a0.pin.clone(), when: a0.when.clone(), idx });
    }
    // Input-pin power: each slew point of rise_power and fall_power of each
    // holding vector, as values, weighted like the output energies.
    let mut ip_idx: Vec<(String, Option<String>, [Vec<Vec<usize>>; 2])> = Vec::new();
    for p0 in &nominal.input_power {
        let label = p0.label();
        let ps: Vec<&InputPower> = runs
            .iter()
            .map(|r| r.input_power(&label).ok_or_else(|| format!("cell {}: run at {:?} lacks input-pin power {label}", r.cell, r.point.0)))
            .collect::<Result<_, _>>()?;
        let mut idx: [Vec<Vec<usize>>; 2] = Default::default();
        for (q, name) in ["rise_power", "fall_power"].iter().enumerate() {
            let t0 = p0.table(name).expect("table name");
            idx[q] = vec![vec![0; t0.index_2.len()]; t0.index_1.len()];
            for (i, j, _) in t0.iter_points() {
                let full: Vec<f64> = ps.iter().map(|p| p.table(name).expect("table name").values[i][j]).collect();
                let w = (opt.weights != Weights::Plain).then(|| limit_weights("energy", &full));
                idx[q][i][j] = push(full, w, "input_energy", &mut responses);
            }
        }
        ip_idx.push((p0.pin.clone(), p0.when.clone(), idx));
    }
    let mut cap_idx = Vec::new();
    for pc in &nominal.pin_caps {
        let get = |r: &CellResult| r.pin_caps.iter().find(|p| p.pin == pc.pin).cloned().ok_or_else(|| format!("cell {}: no pin capacitance of {}", r.cell, pc.pin));
        let caps: Vec<PinCap> = runs.iter().map(|r| get(r)).collect::<Result<_, _>>()?;
        let rise: Vec<f64> = caps.iter().map(|c| c.rise).collect();
        let fall: Vec<f64> = caps.iter().map(|c| c.fall).collect();
        let weighted = opt.weights != Weights::Plain;
        let (wr, wf) = (weighted.then(|| limit_weights("pin_capacitance", &rise)), weighted.then(|| limit_weights("pin_capacitance", &fall)));
        let ri = push(rise, wr, "pin_capacitance", &mut responses);
        let fi = push(fall, wf, "pin_capacitance", &mut responses);
        cap_idx.push((pc.pin.clone(), ri, fi));
    }
    // Leakage: each part of each state as ln(I_part / I_part0). A part that
    // is zero in the nominal run and in every training run (GIDL in a state
    // with no device biased for it) is not fitted; a part that is positive
    // in some runs and not in others cannot be fitted in ln and is an error.
    let mut leak_idx: Vec<(String, Vec<(String, f64, usize)>)> = Vec::new();
    for l0 in &nominal.leakage {
        let states: Vec<&Leakage> = runs
            .iter()
            .map(|r| r.leakage.iter().find(|l| l.when == l0.when).ok_or_else(|| format!("cell {}: no leakage state {}", r.cell, l0.when)))
            .collect::<Result<_, _>>()?;
        let devices = supply_part_devices(l0);
        let split = |l: &Leakage| split_leakage(l, opt.leakage, &devices).map_err(|e| format!("cell {} at {:?}: {e}", nominal.cell, l.when));
        let parts0 = split(l0)?;
        let all: Vec<Vec<(String, f64)>> = states.iter().map(|l| split(l)).collect::<Result<_, _>>()?;
        let mut parts = Vec::new();
        for (k, (name, v0)) in parts0.iter().enumerate() {
            let vals: Vec<f64> = all.iter().map(|p| p[k].1).collect();
            if *v0 == 0.0 && vals.iter().all(|v| *v == 0.0) {
                continue;
            }
            if !(*v0 > 0.0 && vals.iter().all(|v| *v > 0.0)) {
                let bad = vals.iter().cloned().fold(*v0, f64::min);
                return Err(format!("cell {} leakage state {}: the {name} part is not positive at every run (least {bad:e} A), so it cannot be fitted as ln of itself", nominal.cell, l0.when));
            }
            let col: Vec<f64> = vals.iter().map(|v| (v / v0).ln()).collect();
            let class = if name.starts_with("channel") || name == "total" { "leakage" } else { "leakage_other" };
            parts.push((name.clone(), *v0, push(col, None, class, &mut responses)));
        }
        if parts.is_empty() {
            return Err(format!("cell {} leakage state {}: no part of its current is positive", nominal.cell, l0.when));
        }
        leak_idx.push((l0.when.clone(), parts));
    }
    // The unweighted responses are fitted together (one factorisation);
    // each weighted one on its own.
    let plain: Vec<usize> = (0..responses.len()).filter(|k| weights[*k].is_none()).collect();
    let plain_cols: Vec<Vec<f64>> = plain.iter().map(|k| responses[*k].clone()).collect();
    let plain_fits = fit_many(&points, &plain_cols).map_err(|e| format!("cell {}: {e}", nominal.cell))?;
    let mut fits: Vec<Option<Quadratic>> = vec![None; responses.len()];
    for (k, f) in plain.iter().zip(plain_fits) {
        fits[*k] = Some(f);
    }
    for k in 0..responses.len() {
        if minimax.contains(&k) {
            fits[k] = Some(minimax_fit(&points, &responses[k]).map_err(|e| format!("cell {}: {e}", nominal.cell))?);
        } else if let Some(w) = &weights[k] {
            fits[k] = Some(fit_weighted(&points, &responses[k], w).map_err(|e| format!("cell {}: {e}", nominal.cell))?);
        }
    }
    let fits: Vec<Quadratic> = fits.into_iter().map(|f| f.expect("every response fitted")).collect();
    let beta = |k: usize| -> Beta { fits[k].beta.to_vec() };
    let table = |m: &Vec<Vec<usize>>| TableModel { beta: m.iter().map(|r| r.iter().map(|k| beta(*k)).collect()).collect() };
    let arcs = arc_idx
        .iter()
        .map(|a| ArcModel {
            pin: a.pin.clone(),
            when: a.when.clone(),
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
        input_power: ip_idx.iter().map(|(pin, when, idx)| InputPowerModel { pin: pin.clone(), when: when.clone(), rise_power: table(&idx[0]), fall_power: table(&idx[1]) }).collect(),
        pin_caps: cap_idx.into_iter().map(|(p, r, f)| (p, beta(r), beta(f))).collect(),
        leakage: leak_idx
            .into_iter()
            .map(|(when, parts)| LeakageModel { when, parts: parts.into_iter().map(|(part, nominal, k)| LeakagePart { part, nominal, beta: beta(k) }).collect() })
            .collect(),
        adj_r2: adj,
        n_points: points.len(),
        design: String::new(),
        constraints: None,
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

    use crate::sim::result::DeviceCurrents;

    fn state(current: f64, ibd: f64, igidl: f64) -> Leakage {
        let d = DeviceCurrents { device: "x0".into(), id: 0.0, ibd: -ibd, ibs: 0.0, igidl, igisl: 0.0, isub: 0.0, supply: false };
        Leakage { when: "A".into(), current, vpb: None, devices: vec![d] }
    }

    #[test]
    fn leakage_parts_sum_to_the_current() {
        let p = leakage_parts(&state(1.0e-9, 1e-14, 2e-12));
        assert_eq!(p.map(|(n, _)| n), ["channel", "junction", "gidl"]);
        assert!((p[1].1 - 1e-14).abs() < 1e-30, "junction is |ibd| + |ibs|");
        assert!((p[2].1 - 2e-12).abs() < 1e-30);
        assert!((p.iter().map(|(_, v)| v).sum::<f64>() - 1.0e-9).abs() < 1e-24);
    }

    /// A state whose channel part falls exponentially with x1 over a flat
    /// GIDL floor: the parts model follows it, ln of the total does not.
    #[test]
    fn parts_follow_a_floor_that_ln_of_the_total_misses() {
        let pts = crate::doe::training_design();
        let mk = |x: &Coded| {
            // ln of the channel part is a quadratic: Eq. (1) holds it exactly.
            let ch = 1e-9 * (-6.0 * x.0[0] + 0.5 * x.0[0] * x.0[0] + 0.1 * x.0[2]).exp();
            state(ch + 2e-12 + 1e-14, 1e-14, 2e-12)
        };
        let cell = |p: &Coded, l: Leakage| CellResult { cell: "inv_4".into(), point: *p, vdd: 1.8, arcs: vec![], input_power: vec![], pin_caps: vec![], leakage: vec![l] };
        let nominal = cell(&Coded::NOMINAL, mk(&Coded::NOMINAL));
        let train: Vec<CellResult> = pts.iter().map(|p| cell(p, mk(p))).collect();
        let parts = fit_cell_with(&nominal, &train, FitOptions { weights: Weights::Plain, leakage: LeakageSplit::Parts }).unwrap();
        let total = fit_cell_with(&nominal, &train, FitOptions { weights: Weights::Plain, leakage: LeakageSplit::Total }).unwrap();
        assert_eq!(parts.leakage[0].parts.len(), 3);
        assert_eq!(total.leakage[0].parts.len(), 1);
        // At nominal both give the characterised current exactly.
        assert_eq!(parts.leakage[0].predict(&Coded::NOMINAL), nominal.leakage[0].current);
        let x = Coded([1.0, 0.3, 0.5, -0.2, 0.1, 0.0]);
        let truth = mk(&x).current;
        let e = |m: &CellModel| (m.leakage[0].predict(&x) - truth).abs() / truth;
        assert!(e(&parts) < 1e-6 && e(&total) > 0.05, "parts {} total {}", e(&parts), e(&total));
    }

    /// A state that leaks through an off PMOS (x0) and through an off NMOS
    /// fed by an on PMOS (x1): the two move in opposite directions with x1
    /// and x2. Split by supply device, each is an exponential of a
    /// quadratic and the fit holds them; ln of their sum does not.
    #[test]
    fn supply_parts_hold_two_paths_that_ln_of_the_channel_misses() {
        let pts = crate::doe::training_design();
        let dev = |name: &str, id: f64| DeviceCurrents { device: name.into(), id, ibd: 0.0, ibs: 0.0, igidl: 0.0, igisl: 0.0, isub: 0.0, supply: true };
        let mk = |x: &Coded| {
            let p = 1e-10 * (-4.0 * x.0[0]).exp();
            let n = 1e-12 * (-4.0 * x.0[1]).exp();
            // x2 is a supply device with no voltage across it: below the floor.
            Leakage { when: "A".into(), current: p + n + 1e-19, vpb: None, devices: vec![dev("x0", p), dev("x1", n), dev("x2", 1e-19)] }
        };
        let cell = |p: &Coded, l: Leakage| CellResult { cell: "inv_4".into(), point: *p, vdd: 1.8, arcs: vec![], input_power: vec![], pin_caps: vec![], leakage: vec![l] };
        let nominal = cell(&Coded::NOMINAL, mk(&Coded::NOMINAL));
        let train: Vec<CellResult> = pts.iter().map(|p| cell(p, mk(p))).collect();
        assert_eq!(supply_part_devices(&nominal.leakage[0]), ["x0", "x1"], "largest first; x2 under the floor");
        // The largest first whatever the order of the devices, and the
        // first of the list (the largest) takes the shares under the floor.
        let mut rev = nominal.leakage[0].clone();
        rev.devices.reverse();
        assert_eq!(supply_part_devices(&rev), ["x0", "x1"]);
        let parts = split_leakage(&rev, LeakageSplit::SupplyParts, &supply_part_devices(&rev)).unwrap();
        let (p, n) = (1e-10, 1e-12);
        let all = p + n + 1e-19;
        assert!((parts[0].1 - rev.current * (p + 1e-19) / all).abs() < 1e-24 && (parts[1].1 - rev.current * n / all).abs() < 1e-24, "{parts:?}");
        let sup = fit_cell_with(&nominal, &train, FitOptions { weights: Weights::Plain, leakage: LeakageSplit::SupplyParts }).unwrap();
        let par = fit_cell_with(&nominal, &train, FitOptions { weights: Weights::Plain, leakage: LeakageSplit::Parts }).unwrap();
        assert_eq!(sup.leakage[0].parts.iter().map(|p| p.part.as_str()).collect::<Vec<_>>(), ["channel x0", "channel x1"]);
        let sum: f64 = sup.leakage[0].parts.iter().map(|p| p.nominal).sum();
        assert!((sum - nominal.leakage[0].current).abs() < 1e-12 * sum, "the parts add up to the current");
        let x = Coded([1.0, -1.0, 0.0, -1.0, 0.0, 0.0]);
        let truth = mk(&x).current;
        let e = |m: &CellModel| (m.leakage[0].predict(&x) - truth).abs() / truth;
        assert!(e(&sup) < 1e-6 && e(&par) > 0.05, "supply parts {} parts {}", e(&sup), e(&par));
        // A run where no supply device carries current cannot be split.
        let mut bad = train.clone();
        for d in bad[4].leakage[0].devices.iter_mut() {
            d.id = 0.0;
        }
        assert!(fit_cell_with(&nominal, &bad, FitOptions::CHOSEN).unwrap_err().contains("cannot be split"));
    }

    #[test]
    fn a_part_zero_everywhere_is_dropped_and_a_mixed_one_is_an_error() {
        let pts = crate::doe::training_design();
        let cell = |p: &Coded, l: Leakage| CellResult { cell: "inv_4".into(), point: *p, vdd: 1.8, arcs: vec![], input_power: vec![], pin_caps: vec![], leakage: vec![l] };
        let nominal = cell(&Coded::NOMINAL, state(1e-12, 1e-14, 0.0));
        let train: Vec<CellResult> = pts.iter().map(|p| cell(p, state(1e-12 * (1.0 + 0.1 * p.0[0]), 1e-14, 0.0))).collect();
        let m = fit_cell(&nominal, &train).unwrap();
        assert_eq!(m.leakage[0].parts.iter().map(|p| p.part.as_str()).collect::<Vec<_>>(), ["channel", "junction"]);
        let mut mixed = train.clone();
        mixed[3].leakage[0] = state(1e-12, 1e-14, 1e-13);
        let e = fit_cell(&nominal, &mixed).unwrap_err();
        assert!(e.contains("gidl part is not positive at every run"), "{e}");
    }

    #[test]
    fn limit_weights_are_the_inverse_square_of_the_allowed_error() {
        let w = limit_weights("delay", &[1e-12, 100e-12, -200e-12]);
        assert!((w[0] - 1.0 / (2e-12f64).powi(2)).abs() < 1e-6 * w[0], "the 2 ps floor rules below 40 ps");
        assert!((w[1] - 1.0 / (5e-12f64).powi(2)).abs() < 1e-6 * w[1]);
        assert!((w[2] - 1.0 / (10e-12f64).powi(2)).abs() < 1e-6 * w[2], "negative delays by their magnitude");
        let e = limit_weights("energy", &[0.0, 1e-13]);
        assert!((e[0] - 1e30).abs() < 1e18 && (e[1] - 1.0 / (5e-15f64).powi(2)).abs() < 1e-6 * e[1]);
    }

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
