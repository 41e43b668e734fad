//! The six-variable model on a pair's plane, in the pair fit's form, for
//! the comparison of the two fits (issue "pair fits", item 4b).
//!
//! A table response's Eq. (1) surface f restricted to the plane (the other
//! four variables nominal) and taken as the change from the nominal point,
//! f(x0 + u) - f(x0), is exactly of the pair form:
//!   beta_1 = df/dx_i at x0 = b_i + 2 b_ii x0_i + sum_{k != i} b_ik x0_k,
//!   beta_11 = b_ii, beta_12 = b_ij (and likewise for j),
//! a linear map of the 28 coefficients, so its covariance is A C A'.
//! The mean delay's surface is the mean of its tables' surfaces; its
//! covariance is taken from the mean of their training residuals as if it
//! were one unweighted fit (its parts were fitted with weights of their
//! own, so this is an approximation, named where it is reported).
//!
//! A leakage response of the model is a sum of parts, ln(sum I0_k
//! exp(g_k)): not a quadratic on the plane. Its pair-form coefficients are
//! the least-squares projection of the model's ln(I/I0) onto the five terms
//! over the 25 grid points of the pair, and their covariance is carried by
//! the first-order (delta) method from each part's coefficient covariance,
//! the parts' fits taken as independent.
use super::design::{centred, grid_points, PAIRS};
use super::fit::{pair_terms, NCOEF};
use super::responses::{Kind, CELL_LEAKAGE, MEAN_DELAY};
use crate::fit::{coefficient_covariance, terms, NTERMS};
use crate::point::Coded;
use crate::predict::model::{change, limit_weights, split_leakage, supply_part_devices, CellModel, FitOptions, LeakageSplit, TableModel};
use crate::sim::result::CellResult;
use nalgebra::DMatrix;

/// The six-variable model's coefficients on a plane and their standard
/// errors, in the pair fit's coded units.
#[derive(Clone, Debug, PartialEq)]
pub struct Restricted {
    pub beta: [f64; NCOEF],
    pub se: [f64; NCOEF],
    /// How the coefficients were obtained: "exact" or "projected".
    pub how: &'static str,
}

/// The 5 x 28 map from Eq. (1)'s coefficients to the pair form's on the
/// plane of `pair`, centred at the nominal point.
pub fn restriction_map(pair: usize) -> DMatrix<f64> {
    let (_, i, j) = PAIRS[pair];
    let x0 = Coded::NOMINAL.0;
    let mut a = DMatrix::zeros(NCOEF, NTERMS);
    for (row, v) in [i, j].into_iter().enumerate() {
        a[(row, crate::fit::linear_index(v))] = 1.0;
        for (k, xk) in x0.iter().enumerate() {
            let f = if k == v { 2.0 } else { 1.0 };
            a[(row, crate::fit::term_index(v, k))] += f * xk;
        }
    }
    a[(2, crate::fit::term_index(i, i))] = 1.0;
    a[(3, crate::fit::term_index(j, j))] = 1.0;
    a[(4, crate::fit::term_index(i, j))] = 1.0;
    a
}

fn se_of(cov: &DMatrix<f64>) -> [f64; NCOEF] {
    let mut se = [0.0; NCOEF];
    for (k, s) in se.iter_mut().enumerate() {
        *s = cov[(k, k)].max(0.0).sqrt();
    }
    se
}

fn as_terms(beta: &[f64]) -> Result<[f64; NTERMS], String> {
    beta.try_into().map_err(|_| format!("a model coefficient vector of {} values, not {NTERMS}", beta.len()))
}

/// The training runs of a model in the order `fit` used them: the training
/// runs, then the nominal run unless it is among them.
fn fit_runs<'a>(m: &'a CellModel, training: &'a [CellResult]) -> Result<Vec<&'a CellResult>, String> {
    let mut runs: Vec<&CellResult> = training.iter().filter(|r| r.cell == m.cell).collect();
    if !runs.iter().any(|r| r.point == m.nominal.point) {
        runs.push(&m.nominal);
    }
    if runs.len() != m.n_points {
        return Err(format!("cell {}: its model was fitted on {} runs, the training results hold {} (run `irsmith fit` on these results)", m.cell, m.n_points, runs.len()));
    }
    Ok(runs)
}

/// Evaluate a table model at grid point (i, j).
fn beta_at(t: &TableModel, ij: (usize, usize)) -> Result<[f64; NTERMS], String> {
    as_terms(t.beta.get(ij.0).and_then(|r| r.get(ij.1)).ok_or("the reference point is outside a table model")?)
}

/// The six-variable model of one response restricted to the plane of
/// `pair`. `training` holds the cell's training runs (results/train.json);
/// `ij` is the reference point of the tables.
pub fn restrict(m: &CellModel, training: &[CellResult], response: &str, kind: Kind, pair: usize, ij: (usize, usize)) -> Result<Restricted, String> {
    // The table responses' covariance below takes the weights `fit` gives
    // under FitOptions::CHOSEN (1 / allowed^2); under other weights it
    // would be another fit's, so it is refused rather than reported.
    if FitOptions::CHOSEN.weights != crate::predict::model::Weights::Limit {
        return Err(format!("cell {}: the six-variable comparison assumes the limit-weighted fit; FitOptions::CHOSEN weighs otherwise", m.cell));
    }
    let runs = fit_runs(m, training)?;
    let points: Vec<Coded> = runs.iter().map(|r| r.point).collect();
    let a = restriction_map(pair);
    let err = |e: crate::fit::FitError| format!("cell {} {response}: {e}", m.cell);
    match kind {
        Kind::Delay | Kind::Energy => {
            // Each table model of the response: its coefficients, the
            // values it was fitted to (delays as the change from the
            // nominal run, energies as values) and its weights (1 /
            // allowed^2 at the full values, FitOptions::CHOSEN's Limit).
            let mut parts: Vec<([f64; NTERMS], Vec<f64>, Vec<f64>)> = Vec::new();
            for am in &m.arcs {
                let label = am.label();
                for (table, model, class) in [("cell_rise", &am.d_cell_rise, "delay"), ("cell_fall", &am.d_cell_fall, "delay"), ("rise_power", &am.rise_power, "energy"), ("fall_power", &am.fall_power, "energy")] {
                    let name = format!("arc {label} {table}");
                    let wanted = if response == MEAN_DELAY { class == "delay" } else { name == response };
                    if !wanted {
                        continue;
                    }
                    let full: Vec<f64> = runs
                        .iter()
                        .map(|r| r.arc(&label).and_then(|a| a.table(table)).map(|t| t.values[ij.0][ij.1]).ok_or_else(|| format!("cell {}: a run at {:?} lacks {name}", m.cell, r.point.0)))
                        .collect::<Result<_, _>>()?;
                    let v0 = if class == "delay" { m.nominal.arc(&label).and_then(|a| a.table(table)).ok_or_else(|| format!("cell {}: no nominal {name}", m.cell))?.values[ij.0][ij.1] } else { 0.0 };
                    let w = limit_weights(class, &full);
                    parts.push((beta_at(model, ij)?, full.iter().map(|v| v - v0).collect(), w));
                }
            }
            if parts.is_empty() {
                return Err(format!("cell {}: the model has no response {response}", m.cell));
            }
            let n = parts.len() as f64;
            let mut beta = [0.0; NTERMS];
            for (b, _, _) in &parts {
                for k in 0..NTERMS {
                    beta[k] += b[k] / n;
                }
            }
            let cov = if let [(b, y, w)] = parts.as_slice() {
                coefficient_covariance(&points, y, Some(w), b).map_err(err)?
            } else {
                let ymean: Vec<f64> = (0..points.len()).map(|r| parts.iter().map(|(_, y, _)| y[r]).sum::<f64>() / n).collect();
                coefficient_covariance(&points, &ymean, None, &beta).map_err(err)?
            };
            let b = &a * DMatrix::from_column_slice(NTERMS, 1, &beta);
            let c = &a * cov * a.transpose();
            let mut out = [0.0; NCOEF];
            out.copy_from_slice(b.as_slice());
            Ok(Restricted { beta: out, se: se_of(&c), how: if parts.len() == 1 { "exact" } else { "exact (SE approximate)" } })
        }
        Kind::Leakage => leakage_projection(m, &runs, &points, response, pair),
    }
}

/// One fitted part of a leakage response: its nominal current, its
/// coefficients and their covariance.
struct Part {
    nominal: f64,
    beta: [f64; NTERMS],
    cov: DMatrix<f64>,
}

fn leakage_projection(m: &CellModel, runs: &[&CellResult], points: &[Coded], response: &str, pair: usize) -> Result<Restricted, String> {
    let states: Vec<&crate::predict::model::LeakageModel> = if response == CELL_LEAKAGE {
        m.leakage.iter().collect()
    } else {
        let when = response.strip_prefix("leakage when ").ok_or_else(|| format!("{response}: not a leakage response"))?;
        vec![m.leakage.iter().find(|l| l.when == when).ok_or_else(|| format!("cell {}: the model has no leakage state {when}", m.cell))?]
    };
    let mut parts: Vec<Part> = Vec::new();
    for s in states {
        let l0 = m.nominal.leakage.iter().find(|l| l.when == s.when).ok_or_else(|| format!("cell {}: no nominal leakage state {}", m.cell, s.when))?;
        let devices = supply_part_devices(l0);
        // The split the model's parts were made by: the one that names
        // every part of it (FitOptions::CHOSEN's for a model `fit` wrote).
        let mut chosen = None;
        for split in [FitOptions::CHOSEN.leakage, LeakageSplit::Total, LeakageSplit::Parts] {
            if let Ok(names) = split_leakage(l0, split, &devices) {
                if s.parts.iter().all(|p| names.iter().any(|(n, _)| *n == p.part)) {
                    chosen = Some(split);
                    break;
                }
            }
        }
        let split = chosen.ok_or_else(|| format!("cell {} state {}: no leakage split names the model's parts ({})", m.cell, s.when, s.parts.iter().map(|p| p.part.as_str()).collect::<Vec<_>>().join(", ")))?;
        let split_of = |l: &crate::sim::result::Leakage| split_leakage(l, split, &devices);
        let p0 = split_of(l0)?;
        let all: Vec<Vec<(String, f64)>> = runs
            .iter()
            .map(|r| r.leakage.iter().find(|l| l.when == s.when).ok_or_else(|| format!("cell {}: a training run at {:?} lacks state {}", m.cell, r.point.0, s.when)).and_then(|l| split_of(l)))
            .collect::<Result<_, _>>()?;
        for part in &s.parts {
            let k = p0.iter().position(|(n, _)| *n == part.part).ok_or_else(|| format!("cell {} state {}: no part {} in the nominal run", m.cell, s.when, part.part))?;
            let y: Vec<f64> = all.iter().map(|p| (p[k].1 / p0[k].1).ln()).collect();
            let beta = as_terms(&part.beta)?;
            let cov = coefficient_covariance(points, &y, None, &beta).map_err(|e| format!("cell {} state {} part {}: {e}", m.cell, s.when, part.part))?;
            parts.push(Part { nominal: part.nominal, beta, cov });
        }
    }
    let grid: Vec<Coded> = grid_points(pair).into_iter().map(|(_, x)| x).collect();
    let total0: f64 = parts.iter().map(|p| p.nominal).sum();
    let t0 = terms(&Coded::NOMINAL.0);
    // The model's ln(I/I0) on the grid, and d/dbeta of it per part.
    let mut y = Vec::with_capacity(grid.len());
    let mut shares: Vec<Vec<f64>> = Vec::with_capacity(grid.len());
    for x in &grid {
        let each: Vec<f64> = parts.iter().map(|p| p.nominal * change(&p.beta, x).exp()).collect();
        let sum: f64 = each.iter().sum();
        y.push((sum / total0).ln());
        shares.push(each.iter().map(|v| v / sum).collect());
    }
    let u: Vec<[f64; 2]> = grid.iter().map(|x| centred(pair, x)).collect();
    let xm = DMatrix::from_fn(grid.len(), NCOEF, |r, c| pair_terms(u[r])[c]);
    let proj = (xm.transpose() * &xm).try_inverse().ok_or("the pair grid does not identify the five terms")? * xm.transpose();
    let b = &proj * DMatrix::from_column_slice(grid.len(), 1, &y);
    let mut cov = DMatrix::zeros(NCOEF, NCOEF);
    for (k, p) in parts.iter().enumerate() {
        let d = DMatrix::from_fn(grid.len(), NTERMS, |r, c| shares[r][k] * (terms(&grid[r].0)[c] - t0[c]));
        let j = &proj * d;
        cov += &j * &p.cov * j.transpose();
    }
    let mut out = [0.0; NCOEF];
    out.copy_from_slice(b.as_slice());
    Ok(Restricted { beta: out, se: se_of(&cov), how: "projected" })
}

/// The coefficients whose sign differs between the pair fit and the
/// six-variable model where both are larger than their standard errors
/// (strictly): their names.
pub fn sign_conflicts(pair_beta: &[f64; NCOEF], pair_se: &[f64; NCOEF], six: &Restricted) -> Vec<&'static str> {
    (0..NCOEF)
        .filter(|k| pair_beta[*k].abs() > pair_se[*k] && six.beta[*k].abs() > six.se[*k] && pair_beta[*k].signum() != six.beta[*k].signum())
        .map(|k| super::fit::COEF_NAMES[k])
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::fit::{linear_index, term_index};
    use crate::pairs::fit::eval;

    #[test]
    fn the_map_reproduces_the_surface_on_every_plane() {
        // Distinct coefficients everywhere: a wrong index or centring shows.
        let beta: [f64; NTERMS] = std::array::from_fn(|k| 0.1 + 0.37 * k as f64 * if k % 3 == 0 { -1.0 } else { 1.0 });
        for pair in 0..3 {
            let a = restriction_map(pair);
            let c = &a * DMatrix::from_column_slice(NTERMS, 1, &beta);
            let c: [f64; NCOEF] = c.as_slice().try_into().unwrap();
            for (xp, xn) in [(0.3, -0.7), (-1.0, 1.0), (0.9, 0.2)] {
                let x = super::super::design::plane_point(pair, xp, xn);
                let want = change(&beta, &x);
                let got = eval(&c, centred(pair, &x));
                assert!((want - got).abs() < 1e-9, "pair {pair} at ({xp}, {xn}): {want} vs {got}");
            }
        }
        // The L plane's linear terms take the cross terms at L = -1.
        let a = restriction_map(1);
        assert_eq!(a[(0, linear_index(2))], 1.0);
        assert_eq!(a[(0, term_index(2, 2))], -2.0);
        assert_eq!(a[(0, term_index(2, 3))], -1.0);
        assert_eq!(a[(0, term_index(0, 2))], 0.0);
    }

    #[test]
    fn a_sign_conflict_is_named_only_past_both_standard_errors() {
        let six = |b: f64, se: f64| Restricted { beta: [b, 1.0, 1.0, 1.0, 1.0], se: [se, 0.1, 0.1, 0.1, 0.1], how: "exact" };
        let pb = [1.0, 1.0, 1.0, 1.0, 1.0];
        let pse = [0.5, 0.1, 0.1, 0.1, 0.1];
        assert_eq!(sign_conflicts(&pb, &pse, &six(-0.3, 0.2)), vec!["beta_1"]);
        // Just under its standard error on the six-variable side: not named.
        assert!(sign_conflicts(&pb, &pse, &six(-0.3, 0.3000001)).is_empty());
        // Just under on the pair side.
        let pse2 = [1.0000001, 0.1, 0.1, 0.1, 0.1];
        assert!(sign_conflicts(&pb, &pse2, &six(-0.3, 0.2)).is_empty());
        // Both past, same sign: nothing.
        assert!(sign_conflicts(&pb, &pse, &six(0.3, 0.2)).is_empty());
    }
}
