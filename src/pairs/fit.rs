//! The pair fit: Eqs. (9) and (10) of "An Approach for Reducing Leakage
//! Current Variation due to Manufacturing Variability" (Section 5.3),
//!   y = b1 u1 + b2 u2 + b11 u1^2 + b22 u2^2 + b12 u1 u2,
//! with no constant (y is the change from the nominal point, zero there),
//! by linear least squares on the 25 runs of a pair.
//!
//! R^2 is 1 - SSE/SST with SST about the mean of y (as the paper's fits,
//! which carry a constant, report it), and the adjusted R^2 is
//! 1 - (1 - R^2)(n - 1)/(n - p) with p = 5 fitted coefficients. Standard
//! errors are sqrt(diag(s^2 (X'X)^-1)), s^2 = SSE/(n - p).
use nalgebra::{DMatrix, DVector};
use serde::{Deserialize, Serialize};

/// Coefficient names in the order of the terms (P variable first).
pub const COEF_NAMES: [&str; 5] = ["beta_1", "beta_2", "beta_11", "beta_22", "beta_12"];
pub const NCOEF: usize = 5;

/// The five regressors at u = (u1, u2).
pub fn pair_terms(u: [f64; 2]) -> [f64; NCOEF] {
    [u[0], u[1], u[0] * u[0], u[1] * u[1], u[0] * u[1]]
}

/// The fitted change at u.
pub fn eval(beta: &[f64; NCOEF], u: [f64; 2]) -> f64 {
    pair_terms(u).iter().zip(beta).map(|(t, b)| t * b).sum()
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PairFit {
    /// beta_1, beta_2, beta_11, beta_22, beta_12 in coded units of u.
    pub beta: [f64; NCOEF],
    /// Their standard errors.
    pub se: [f64; NCOEF],
    pub r2: f64,
    pub adj_r2: f64,
    /// sqrt(SSE / n), in the response's units.
    pub rms: f64,
    pub n: usize,
}

/// Least squares of `y` on the terms at `u`. Fewer than 6 points (no
/// residual degree of freedom), a non-finite input or a design that does
/// not identify the five coefficients is an error.
pub fn fit_pair(u: &[[f64; 2]], y: &[f64]) -> Result<PairFit, String> {
    let n = u.len();
    if y.len() != n {
        return Err(format!("pair fit: {} values for {n} points", y.len()));
    }
    if n <= NCOEF {
        return Err(format!("pair fit: {n} points for {NCOEF} coefficients leave no residual degree of freedom"));
    }
    if let Some(k) = (0..n).find(|k| !y[*k].is_finite() || !u[*k][0].is_finite() || !u[*k][1].is_finite()) {
        return Err(format!("pair fit: point {k} ({:?}) or its value {} is not finite", u[k], y[k]));
    }
    let x = DMatrix::from_fn(n, NCOEF, |r, c| pair_terms(u[r])[c]);
    let xtx = x.transpose() * &x;
    let sv = xtx.clone().svd(false, false).singular_values;
    let (smax, smin) = (sv.max(), sv.min());
    if !(smin > smax * 1e-12) {
        return Err(format!("pair fit: the {n} points do not identify the five coefficients (singular values {smin:.3e} .. {smax:.3e})"));
    }
    let qr = x.clone().qr();
    let yv = DVector::from_column_slice(y);
    let qty = qr.q().transpose() * &yv;
    let b = qr.r().solve_upper_triangular(&qty).ok_or("pair fit: the triangular solve failed")?;
    let resid = &x * &b - &yv;
    let sse: f64 = resid.iter().map(|r| r * r).sum();
    let mean = y.iter().sum::<f64>() / n as f64;
    let sst: f64 = y.iter().map(|v| (v - mean).powi(2)).sum();
    let scale = y.iter().fold(0.0f64, |m, v| m.max(v.abs()));
    let r2 = crate::fit::r_squared(sst, sse, n, scale);
    let adj_r2 = crate::fit::adjusted_r2(r2, n, NCOEF);
    let s2 = sse / (n - NCOEF) as f64;
    let inv = xtx.try_inverse().ok_or("pair fit: X'X is singular")?;
    let mut beta = [0.0; NCOEF];
    let mut se = [0.0; NCOEF];
    for k in 0..NCOEF {
        beta[k] = b[k];
        se[k] = (s2 * inv[(k, k)]).max(0.0).sqrt();
    }
    Ok(PairFit { beta, se, r2, adj_r2, rms: (sse / n as f64).sqrt(), n })
}

/// The coefficients in physical units of u: beta_i / s_i, beta_ij /
/// (s_i s_j), with s the physical size of one coded unit of each variable
/// (the same for P and N of a pair).
pub fn to_physical(beta: &[f64; NCOEF], per_coded: f64) -> [f64; NCOEF] {
    let s = per_coded;
    [beta[0] / s, beta[1] / s, beta[2] / (s * s), beta[3] / (s * s), beta[4] / (s * s)]
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::pairs::design::{centred, grid_points};

    fn grid_u(pair: usize) -> Vec<[f64; 2]> {
        grid_points(pair).iter().map(|(_, x)| centred(pair, x)).collect()
    }

    #[test]
    fn a_surface_of_the_form_is_recovered_exactly() {
        let truth = [2.0, -3.0, 0.5, 0.25, -1.5];
        for pair in 0..3 {
            let u = grid_u(pair);
            let y: Vec<f64> = u.iter().map(|u| eval(&truth, *u)).collect();
            let f = fit_pair(&u, &y).unwrap();
            for k in 0..NCOEF {
                assert!((f.beta[k] - truth[k]).abs() < 1e-10, "pair {pair} {}: {:?}", COEF_NAMES[k], f.beta);
                assert!(f.se[k] < 1e-9);
            }
            assert!((f.r2 - 1.0).abs() < 1e-12 && (f.adj_r2 - 1.0).abs() < 1e-12);
        }
    }

    #[test]
    fn beta_11_and_beta_22_are_not_exchangeable() {
        // Unequal pure quadratics, in both orders: each lands on its own term.
        let u = grid_u(0);
        for truth in [[0.0, 0.0, 3.0, 1.0, 0.0], [0.0, 0.0, 1.0, 3.0, 0.0]] {
            let y: Vec<f64> = u.iter().map(|u| eval(&truth, *u)).collect();
            let f = fit_pair(&u, &y).unwrap();
            assert!((f.beta[2] - truth[2]).abs() < 1e-10 && (f.beta[3] - truth[3]).abs() < 1e-10, "{:?}", f.beta);
        }
    }

    #[test]
    fn noise_gives_standard_errors_and_an_adjusted_r2_below_r2() {
        let u = grid_u(1);
        let truth = [1.0, 2.0, -0.5, 0.3, 0.7];
        let mut g = crate::doe::SplitMix64::new(7);
        let y: Vec<f64> = u.iter().map(|u| eval(&truth, *u) + 0.05 * (g.next_f64() - 0.5)).collect();
        let f = fit_pair(&u, &y).unwrap();
        assert!(f.se.iter().all(|s| *s > 0.0 && *s < 0.1), "{:?}", f.se);
        assert!(f.adj_r2 < f.r2 && f.r2 < 1.0 && f.r2 > 0.99);
        assert_eq!(f.n, 25);
    }

    #[test]
    fn refuses_what_it_cannot_fit() {
        let u = grid_u(0);
        let y = vec![1.0; 25];
        assert!(fit_pair(&u[..5], &y[..5]).unwrap_err().contains("no residual degree"));
        assert!(fit_pair(&u, &y[..24]).unwrap_err().contains("24 values"));
        let mut bad = y.clone();
        bad[3] = f64::NAN;
        assert!(fit_pair(&u, &bad).unwrap_err().contains("not finite"));
        // Every point on one line: u2 = u1 cannot separate the terms.
        let line: Vec<[f64; 2]> = (0..10).map(|k| [k as f64, k as f64]).collect();
        assert!(fit_pair(&line, &vec![1.0; 10]).unwrap_err().contains("do not identify"));
    }

    #[test]
    fn physical_units_divide_by_the_coded_size() {
        let b = to_physical(&[1.0, 2.0, 3.0, 4.0, 5.0], 0.05);
        for (x, y) in b.iter().zip([20.0, 40.0, 1200.0, 1600.0, 2000.0]) {
            assert!((x - y).abs() < 1e-9 * y, "{b:?}");
        }
    }
}
