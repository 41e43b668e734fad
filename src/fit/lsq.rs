//! Linear least squares of Eq. (1) for many responses on one design.
//!
//! The design matrix X (n points x 28 terms) is checked and factored once
//! for all responses. Its numerical rank comes from the singular values, so
//! a design that cannot identify all 28 coefficients is refused with its
//! rank named instead of being solved into noise. The solve is Householder
//! QR, which is backward stable; the solution operator R^-1 Q' is formed
//! once, and all responses are then one matrix product. (A pseudo-inverse
//! built from nalgebra's SVD factors lost about four digits on the test
//! designs here, so the SVD is used for the rank only.)
use std::fmt;

use nalgebra::DMatrix;

use super::terms::{linear_index, term_index, terms, NTERMS};
use crate::point::{Coded, NVAR};

/// One fitted response surface.
#[derive(Clone, Debug, PartialEq)]
pub struct Quadratic {
    /// Coefficients in the order of [`terms`].
    pub beta: [f64; NTERMS],
    /// R^2 = 1 - SSE/SST over the training points. A response with no
    /// variation (see [`ZERO_VARIANCE_REL`]) has nothing to explain: its R^2
    /// is 1.0 when the fit reproduces it and 0.0 otherwise.
    pub r2: f64,
    /// Adjusted R^2 = 1 - (1 - R^2)(n - 1)/(n - p), p = 28 coefficients
    /// including the intercept. NaN when n == p (no residual degrees of
    /// freedom), so that any threshold test on it fails.
    pub adj_r2: f64,
    /// Root-mean-square residual over the training points, sqrt(SSE/n), in
    /// the response's own units.
    pub rms: f64,
    /// Number of training points.
    pub n: usize,
}

impl Quadratic {
    /// The surrogate's value at `x`.
    pub fn predict(&self, x: &Coded) -> f64 {
        terms(&x.0).iter().zip(&self.beta).map(|(t, b)| t * b).sum()
    }

    /// beta_ij of Eq. (1) for variables i, j (0-based, either order).
    pub fn beta_ij(&self, i: usize, j: usize) -> f64 {
        self.beta[term_index(i, j)]
    }

    /// beta_i of Eq. (1), the linear coefficient of variable i (0-based).
    pub fn beta_i(&self, i: usize) -> f64 {
        self.beta[linear_index(i)]
    }
}

/// A response whose spread sqrt(SST/n) is at most this fraction of its
/// largest magnitude is treated as constant (its SST is rounding noise).
pub const ZERO_VARIANCE_REL: f64 = 1e-12;
/// A constant response counts as reproduced when the rms residual is at
/// most this fraction of its largest magnitude.
pub const CONSTANT_FIT_REL: f64 = 1e-9;

#[derive(Clone, Debug, PartialEq)]
pub enum FitError {
    /// Fewer points than coefficients.
    TooFewPoints { n: usize, p: usize },
    /// A coordinate of a design point is NaN or infinite.
    NonFinitePoint {
        point: usize,
        var: usize,
        value: f64,
    },
    /// A response value is NaN or infinite.
    NonFiniteResponse {
        response: usize,
        point: usize,
        value: f64,
    },
    /// A response does not have one value per design point.
    LengthMismatch {
        response: usize,
        len: usize,
        n: usize,
    },
    /// The design does not identify all coefficients.
    RankDeficient { n: usize, rank: usize, p: usize },
    /// A least-squares weight is not positive and finite.
    BadWeight { point: usize, value: f64 },
}

impl fmt::Display for FitError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            FitError::TooFewPoints { n, p } => write!(
                f,
                "quadratic fit: {n} design points for {p} coefficients (need at least {p})"
            ),
            FitError::NonFinitePoint { point, var, value } => write!(
                f,
                "quadratic fit: design point {point}, variable {} is {value}",
                crate::point::VAR_NAMES[*var]
            ),
            FitError::NonFiniteResponse { response, point, value } => {
                write!(f, "quadratic fit: response {response} at design point {point} is {value}")
            }
            FitError::LengthMismatch { response, len, n } => write!(
                f,
                "quadratic fit: response {response} has {len} values for {n} design points"
            ),
            FitError::RankDeficient { n, rank, p } => write!(
                f,
                "quadratic fit: design of {n} points has rank {rank}, {p} coefficients need rank {p}"
            ),
            FitError::BadWeight { point, value } => write!(f, "quadratic fit: weight of design point {point} is {value}, not positive and finite"),
        }
    }
}

impl std::error::Error for FitError {}

/// The n x 28 matrix of [`terms`] rows.
pub fn design_matrix(points: &[Coded]) -> DMatrix<f64> {
    DMatrix::from_fn(points.len(), NTERMS, |r, c| terms(&points[r].0)[c])
}

/// Numerical rank of `x` from its singular values: the count above
/// s_max * max(rows, cols) * eps (the usual LAPACK/NumPy threshold).
pub(crate) fn numerical_rank(singular_values: &[f64], rows: usize, cols: usize) -> usize {
    let smax = singular_values.iter().cloned().fold(0.0, f64::max);
    let tol = smax * rows.max(cols) as f64 * f64::EPSILON;
    singular_values.iter().filter(|s| **s > tol).count()
}

/// Fit Eq. (1) to every response. `responses[k]` is the k-th response over
/// all `points` (length n). The design is checked and factored once.
pub fn fit_many(points: &[Coded], responses: &[Vec<f64>]) -> Result<Vec<Quadratic>, FitError> {
    let n = points.len();
    let p = NTERMS;
    if n < p {
        return Err(FitError::TooFewPoints { n, p });
    }
    for (point, c) in points.iter().enumerate() {
        if let Some(var) = (0..NVAR).find(|v| !c.0[*v].is_finite()) {
            return Err(FitError::NonFinitePoint {
                point,
                var,
                value: c.0[var],
            });
        }
    }
    for (response, y) in responses.iter().enumerate() {
        if y.len() != n {
            return Err(FitError::LengthMismatch {
                response,
                len: y.len(),
                n,
            });
        }
        if let Some(point) = y.iter().position(|v| !v.is_finite()) {
            return Err(FitError::NonFiniteResponse {
                response,
                point,
                value: y[point],
            });
        }
    }

    let x = design_matrix(points);
    let sv = x.clone().svd(false, false).singular_values;
    let rank = numerical_rank(sv.as_slice(), n, p);
    if rank < p {
        return Err(FitError::RankDeficient { n, rank, p });
    }
    // X = QR (thin Q, n x p); the solution operator R^-1 Q' (p x n) is
    // formed once so every response is one column of a matrix product.
    let qr = x.clone().qr();
    let r = qr.r();
    let mut solve = qr.q().transpose();
    if !r.solve_upper_triangular_mut(&mut solve) {
        // Not reached after the SVD rank check; named, not unwrapped.
        let rank = r.diagonal().iter().filter(|d| **d != 0.0).count();
        return Err(FitError::RankDeficient { n, rank, p });
    }

    if responses.is_empty() {
        return Ok(Vec::new());
    }
    let y = DMatrix::from_fn(n, responses.len(), |r, k| responses[k][r]);
    let b = &solve * &y;
    let yhat = &x * &b;

    Ok((0..responses.len())
        .map(|k| {
            let yk = &responses[k];
            let mean = yk.iter().sum::<f64>() / n as f64;
            let sst: f64 = yk.iter().map(|v| (v - mean) * (v - mean)).sum();
            let sse: f64 = (0..n).map(|r| (yk[r] - yhat[(r, k)]).powi(2)).sum();
            let scale = yk.iter().fold(0.0_f64, |m, v| m.max(v.abs()));
            let r2 = r_squared(sst, sse, n, scale);
            let mut beta = [0.0; NTERMS];
            beta.copy_from_slice(b.column(k).as_slice());
            Quadratic {
                beta,
                r2,
                adj_r2: adjusted_r2(r2, n, p),
                rms: (sse / n as f64).sqrt(),
                n,
            }
        })
        .collect())
}

/// Fit Eq. (1) to one response by weighted linear least squares: minimise
/// sum_k w_k (y_k - f(x_k))^2. R^2, adjusted R^2 and rms are those of the
/// fitted surface against the unweighted training values, as for
/// [`fit_many`]. Every weight must be positive and finite.
pub fn fit_weighted(points: &[Coded], response: &[f64], weights: &[f64]) -> Result<Quadratic, FitError> {
    let n = points.len();
    if weights.len() != n {
        return Err(FitError::LengthMismatch { response: 0, len: weights.len(), n });
    }
    if let Some(point) = weights.iter().position(|w| !(w.is_finite() && *w > 0.0)) {
        return Err(FitError::BadWeight { point, value: weights[point] });
    }
    // Scaling each row by sqrt(w) turns the weighted problem into an
    // ordinary one; fit_many checks the design and solves it.
    let sw: Vec<f64> = weights.iter().map(|w| w.sqrt()).collect();
    let p = NTERMS;
    if n < p {
        return Err(FitError::TooFewPoints { n, p });
    }
    let x = design_matrix(points);
    let xw = DMatrix::from_fn(n, p, |r, c| sw[r] * x[(r, c)]);
    let yw: Vec<f64> = response.iter().zip(&sw).map(|(y, s)| y * s).collect();
    if response.len() != n {
        return Err(FitError::LengthMismatch { response: 0, len: response.len(), n });
    }
    if let Some(point) = response.iter().position(|v| !v.is_finite()) {
        return Err(FitError::NonFiniteResponse { response: 0, point, value: response[point] });
    }
    let sv = xw.clone().svd(false, false).singular_values;
    let rank = numerical_rank(sv.as_slice(), n, p);
    if rank < p {
        return Err(FitError::RankDeficient { n, rank, p });
    }
    let qr = xw.qr();
    let r = qr.r();
    let mut b = qr.q().transpose() * nalgebra::DVector::from_vec(yw);
    if !r.solve_upper_triangular_mut(&mut b) {
        let rank = r.diagonal().iter().filter(|d| **d != 0.0).count();
        return Err(FitError::RankDeficient { n, rank, p });
    }
    let yhat = &x * &b;
    let mean = response.iter().sum::<f64>() / n as f64;
    let sst: f64 = response.iter().map(|v| (v - mean) * (v - mean)).sum();
    let sse: f64 = (0..n).map(|k| (response[k] - yhat[k]).powi(2)).sum();
    let scale = response.iter().fold(0.0_f64, |m, v| m.max(v.abs()));
    let r2 = r_squared(sst, sse, n, scale);
    let mut beta = [0.0; NTERMS];
    beta.copy_from_slice(b.as_slice());
    Ok(Quadratic { beta, r2, adj_r2: adjusted_r2(r2, n, p), rms: (sse / n as f64).sqrt(), n })
}

/// The covariance of a fitted Eq. (1) surface's 28 coefficients,
/// s^2 (X'WX)^-1 with s^2 = sum w r^2 / (n - 28), r the residuals of `beta`
/// at the training values `y` (W = I when `weights` is None). The scale of
/// the weights cancels. Used to say whether a coefficient is larger than
/// its standard error (the pair fits' comparison, crate::pairs); no
/// residual degree of freedom is an error.
pub fn coefficient_covariance(points: &[Coded], y: &[f64], weights: Option<&[f64]>, beta: &[f64; NTERMS]) -> Result<DMatrix<f64>, FitError> {
    let n = points.len();
    let p = NTERMS;
    if n <= p {
        return Err(FitError::TooFewPoints { n, p: p + 1 });
    }
    if y.len() != n {
        return Err(FitError::LengthMismatch { response: 0, len: y.len(), n });
    }
    let w: Vec<f64> = match weights {
        Some(w) => {
            if w.len() != n {
                return Err(FitError::LengthMismatch { response: 0, len: w.len(), n });
            }
            if let Some(point) = w.iter().position(|v| !(v.is_finite() && *v > 0.0)) {
                return Err(FitError::BadWeight { point, value: w[point] });
            }
            w.to_vec()
        }
        None => vec![1.0; n],
    };
    let x = design_matrix(points);
    let mut s2 = 0.0;
    for k in 0..n {
        let f: f64 = terms(&points[k].0).iter().zip(beta).map(|(t, b)| t * b).sum();
        if !(y[k].is_finite()) {
            return Err(FitError::NonFiniteResponse { response: 0, point: k, value: y[k] });
        }
        s2 += w[k] * (y[k] - f).powi(2);
    }
    s2 /= (n - p) as f64;
    let xw = DMatrix::from_fn(n, p, |r, c| w[r].sqrt() * x[(r, c)]);
    let xtx = xw.transpose() * &xw;
    let inv = xtx.try_inverse().ok_or(FitError::RankDeficient { n, rank: 0, p })?;
    Ok(inv * s2)
}

/// Fit Eq. (1) to one response.
pub fn fit(points: &[Coded], response: &[f64]) -> Result<Quadratic, FitError> {
    Ok(fit_many(points, &[response.to_vec()])?.remove(0))
}

/// R^2 = 1 - SSE/SST; for a response with no variation (sqrt(SST/n) within
/// ZERO_VARIANCE_REL of its largest magnitude `scale`, which includes the
/// all-zero response), 1.0 if the fit reproduces it to CONSTANT_FIT_REL of
/// `scale`, else 0.0. With an intercept in the model a constant is always
/// reproduced, so the 0.0 branch only guards against a broken solve.
pub(crate) fn r_squared(sst: f64, sse: f64, n: usize, scale: f64) -> f64 {
    let nf = n as f64;
    if (sst / nf).sqrt() <= ZERO_VARIANCE_REL * scale {
        if (sse / nf).sqrt() <= CONSTANT_FIT_REL * scale {
            1.0
        } else {
            0.0
        }
    } else {
        1.0 - sse / sst
    }
}

/// 1 - (1 - R^2)(n - 1)/(n - p); NaN when n == p.
pub(crate) fn adjusted_r2(r2: f64, n: usize, p: usize) -> f64 {
    if n <= p {
        return f64::NAN;
    }
    1.0 - (1.0 - r2) * (n - 1) as f64 / (n - p) as f64
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::doe::{d_optimal_design, SplitMix64};

    /// The 3^6 full factorial, built here independently of the doe module.
    fn full_factorial() -> Vec<Coded> {
        let mut v = Vec::new();
        for k in 0..729usize {
            let mut c = [0.0; NVAR];
            let mut r = k;
            for d in (0..NVAR).rev() {
                c[d] = (r % 3) as f64 - 1.0;
                r /= 3;
            }
            v.push(Coded(c));
        }
        v
    }

    fn random_beta(seed: u64) -> [f64; NTERMS] {
        let mut g = SplitMix64::new(seed);
        let mut b = [0.0; NTERMS];
        for v in b.iter_mut() {
            *v = 4.0 * g.next_f64() - 2.0;
        }
        b
    }

    fn eval(beta: &[f64; NTERMS], x: &Coded) -> f64 {
        terms(&x.0).iter().zip(beta).map(|(t, b)| t * b).sum()
    }

    #[test]
    fn recovers_a_known_quadratic_from_the_training_design() {
        let pts = d_optimal_design();
        let truth = random_beta(7);
        let y: Vec<f64> = pts.iter().map(|p| eval(&truth, p)).collect();
        let q = fit(&pts, &y).unwrap();
        for k in 0..NTERMS {
            assert!(
                (q.beta[k] - truth[k]).abs() < 1e-9,
                "beta[{k}] {} vs {}",
                q.beta[k],
                truth[k]
            );
        }
        assert!(q.r2 > 1.0 - 1e-12 && q.r2 <= 1.0);
        assert!(q.rms < 1e-12);
        assert_eq!(q.n, pts.len());
        // Prediction away from the design, and the named accessors.
        let x = Coded([0.3, -0.7, 0.1, 0.9, -1.0, 0.5]);
        assert!((q.predict(&x) - eval(&truth, &x)).abs() < 1e-9);
        assert!((q.beta_ij(4, 2) - truth[term_index(2, 4)]).abs() < 1e-9);
        assert!((q.beta_i(3) - truth[4]).abs() < 1e-9);
    }

    /// Weighted least squares: equal weights give the ordinary fit; a
    /// response that Eq. (1) cannot follow is fitted closer where the
    /// weights are larger; bad weights are errors.
    #[test]
    fn weighted_fit_follows_its_weights() {
        let pts = full_factorial();
        let truth = random_beta(11);
        let y: Vec<f64> = pts.iter().map(|p| eval(&truth, p) + 0.3 * p.0[0] * p.0[1] * p.0[1]).collect();
        let plain = fit(&pts, &y).unwrap();
        let same = fit_weighted(&pts, &y, &vec![2.5; pts.len()]).unwrap();
        for k in 0..NTERMS {
            assert!((plain.beta[k] - same.beta[k]).abs() < 1e-9, "beta[{k}]");
        }
        assert!((plain.r2 - same.r2).abs() < 1e-12);
        // Heavy weights where x1 > 0: the residual there shrinks, elsewhere it grows.
        let w: Vec<f64> = pts.iter().map(|p| if p.0[0] > 0.0 { 100.0 } else { 1.0 }).collect();
        let heavy = fit_weighted(&pts, &y, &w).unwrap();
        let worst = |q: &Quadratic, pos: bool| pts.iter().zip(&y).filter(|(p, _)| (p.0[0] > 0.0) == pos).map(|(p, v)| (q.predict(p) - v).abs()).fold(0.0, f64::max);
        assert!(worst(&heavy, true) < 0.5 * worst(&plain, true), "{} vs {}", worst(&heavy, true), worst(&plain, true));
        assert!(worst(&heavy, false) > worst(&plain, false));
        // A zero, negative or NaN weight, or a short weight list.
        for bad in [0.0, -1.0, f64::NAN] {
            let mut w = vec![1.0; pts.len()];
            w[5] = bad;
            assert!(matches!(fit_weighted(&pts, &y, &w), Err(FitError::BadWeight { point: 5, .. })));
        }
        assert!(matches!(fit_weighted(&pts, &y, &[1.0; 3]), Err(FitError::LengthMismatch { .. })));
    }

    #[test]
    fn adjusted_r2_matches_a_hand_computed_case() {
        // On the 3^6 full factorial each x_i takes -1, 0, 1 on 243 points:
        //   sum x1 = 0, sum x1^2 = 729 * 2/3 = 486.
        // c = x1*x2*x3 is orthogonal to all 28 terms (every product has a
        // variable to an odd power, which sums to zero), and
        //   sum c^2 = 729 * (2/3)^3 = 216.
        // For y = x1 + c the fit is x1 exactly, so
        //   SSE = 216, SST = 486 + 216 = 702 (mean 0, cross sum zero),
        //   R^2 = 1 - 216/702 = 486/702 = 9/13,
        //   adj = 1 - (4/13)(729 - 1)/(729 - 28) = 1 - (4/13)(728/701)
        //       = 1 - 4*56/701 = 477/701.
        let pts = full_factorial();
        let y: Vec<f64> = pts
            .iter()
            .map(|p| p.0[0] + p.0[0] * p.0[1] * p.0[2])
            .collect();
        let q = fit(&pts, &y).unwrap();
        assert!((q.r2 - 9.0 / 13.0).abs() < 1e-12, "r2 {}", q.r2);
        assert!((q.adj_r2 - 477.0 / 701.0).abs() < 1e-12, "adj {}", q.adj_r2);
        assert!((q.rms - (216.0f64 / 729.0).sqrt()).abs() < 1e-12);
        assert!((q.beta_i(0) - 1.0).abs() < 1e-12);
        assert!(q
            .beta
            .iter()
            .enumerate()
            .all(|(k, b)| k == 1 || b.abs() < 1e-12));
    }

    #[test]
    fn a_pure_residual_gives_r2_zero_and_negative_adjusted() {
        // y = x1*x2*x3 alone: nothing explained, R^2 = 0,
        // adj = 1 - 1 * 728/701 = -27/701.
        let pts = full_factorial();
        let y: Vec<f64> = pts.iter().map(|p| p.0[0] * p.0[1] * p.0[2]).collect();
        let q = fit(&pts, &y).unwrap();
        assert!(q.r2.abs() < 1e-12);
        assert!((q.adj_r2 - (-27.0 / 701.0)).abs() < 1e-12);
    }

    #[test]
    fn zero_variance_response_has_r2_one() {
        let pts = d_optimal_design();
        for c in [0.0, 3.5, -2e-15] {
            let q = fit(&pts, &vec![c; pts.len()]).unwrap();
            assert_eq!(q.r2, 1.0, "constant {c}");
            assert_eq!(q.adj_r2, 1.0, "constant {c}");
            assert!((q.beta[0] - c).abs() <= 1e-12 * c.abs().max(1e-300));
        }
    }

    #[test]
    fn zero_variance_threshold_on_both_sides() {
        // Spread just above the threshold is an ordinary response: a pure
        // residual (x1*x2*x3 on the full factorial is orthogonal to the
        // model) then gives R^2 = 0, not 1.
        let pts = full_factorial();
        let base = 1.0;
        // sqrt(SST/n) of eps*x1x2x3 is eps*sqrt(216/729).
        let rel = |eps: f64| eps * (216.0f64 / 729.0).sqrt();
        let eps_above = 2.0 * ZERO_VARIANCE_REL / (216.0f64 / 729.0).sqrt();
        assert!(rel(eps_above) > ZERO_VARIANCE_REL * 1.5);
        let y: Vec<f64> = pts
            .iter()
            .map(|p| base + eps_above * p.0[0] * p.0[1] * p.0[2])
            .collect();
        let q = fit(&pts, &y).unwrap();
        assert!(q.r2 < 0.5, "r2 {} above the zero-variance threshold", q.r2);
        // Just below: treated as constant, reproduced, R^2 = 1.
        let eps_below = 0.5 * ZERO_VARIANCE_REL / (216.0f64 / 729.0).sqrt();
        let y: Vec<f64> = pts
            .iter()
            .map(|p| base + eps_below * p.0[0] * p.0[1] * p.0[2])
            .collect();
        assert_eq!(fit(&pts, &y).unwrap().r2, 1.0);
    }

    #[test]
    fn r_squared_of_an_unreproduced_constant_is_zero() {
        // Unreachable through fit_many (the intercept reproduces any
        // constant); checked directly so that branch is not a silent 1.
        assert_eq!(r_squared(0.0, 36.0 * 1e-16, 36, 1.0), 0.0);
        assert_eq!(r_squared(0.0, 36.0 * 1e-20, 36, 1.0), 1.0);
        assert_eq!(r_squared(0.0, 0.0, 36, 0.0), 1.0);
    }

    #[test]
    fn r2_is_scale_invariant() {
        let pts = full_factorial();
        let y: Vec<f64> = pts
            .iter()
            .map(|p| p.0[0] + p.0[0] * p.0[1] * p.0[2])
            .collect();
        let tiny: Vec<f64> = y.iter().map(|v| v * 1e-15).collect();
        let q = fit_many(&pts, &[y, tiny]).unwrap();
        assert!((q[0].r2 - q[1].r2).abs() < 1e-12);
        assert!((q[0].rms * 1e-15 - q[1].rms).abs() < 1e-27);
    }

    #[test]
    fn fewer_points_than_terms_is_an_error_and_exactly_28_fits() {
        // Greedy full-rank subset of 28 points from the full factorial.
        let mut chosen: Vec<Coded> = Vec::new();
        for c in full_factorial() {
            let mut trial = chosen.clone();
            trial.push(c);
            let sv = design_matrix(&trial).svd(false, false).singular_values;
            if numerical_rank(sv.as_slice(), trial.len(), NTERMS) == trial.len() {
                chosen = trial;
            }
            if chosen.len() == NTERMS {
                break;
            }
        }
        assert_eq!(chosen.len(), NTERMS);
        let truth = random_beta(3);
        let y: Vec<f64> = chosen.iter().map(|p| eval(&truth, p)).collect();
        let q = fit(&chosen, &y).unwrap();
        assert!(q.adj_r2.is_nan(), "no residual degrees of freedom");
        assert!(!(q.adj_r2 >= 0.0), "a threshold on NaN must fail");
        assert!((q.beta[5] - truth[5]).abs() < 1e-8);
        let err = fit(&chosen[..27], &y[..27]).unwrap_err();
        assert_eq!(err, FitError::TooFewPoints { n: 27, p: 28 });
        assert!(err
            .to_string()
            .contains("27 design points for 28 coefficients"));
    }

    #[test]
    fn design_with_x6_fixed_at_zero_is_rank_deficient() {
        let pts: Vec<Coded> = full_factorial()
            .into_iter()
            .filter(|p| p.0[5] == 0.0)
            .collect();
        let y = vec![1.0; pts.len()];
        // The 7 terms holding x6 (x6, x1x6..x5x6, x6x6) are all zero columns.
        let err = fit(&pts, &y).unwrap_err();
        assert_eq!(
            err,
            FitError::RankDeficient {
                n: 243,
                rank: 21,
                p: 28
            }
        );
        assert!(err.to_string().contains("243 points has rank 21"), "{err}");
    }

    #[test]
    fn rank_one_short_fails_and_full_rank_passes() {
        // x6 on two levels {0, 1}: x6*x6 == x6, rank 27 -> error.
        let two: Vec<Coded> = full_factorial()
            .into_iter()
            .filter(|p| p.0[5] >= 0.0)
            .collect();
        let err = fit(&two, &vec![0.0; two.len()]).unwrap_err();
        assert_eq!(
            err,
            FitError::RankDeficient {
                n: 486,
                rank: 27,
                p: 28
            }
        );
        // Three levels: full rank.
        let three = full_factorial();
        assert!(fit(&three, &vec![0.0; three.len()]).is_ok());
    }

    #[test]
    fn non_finite_and_mismatched_inputs_are_errors() {
        let pts = d_optimal_design();
        let y = vec![1.0; pts.len()];
        let mut bad = pts.clone();
        bad[4].0[2] = f64::NAN;
        match fit(&bad, &y).unwrap_err() {
            FitError::NonFinitePoint {
                point: 4, var: 2, ..
            } => {}
            e => panic!("{e:?}"),
        }
        let mut ybad = y.clone();
        ybad[9] = f64::INFINITY;
        let err = fit_many(&pts, &[y.clone(), ybad]).unwrap_err();
        assert!(
            matches!(
                err,
                FitError::NonFiniteResponse {
                    response: 1,
                    point: 9,
                    ..
                }
            ),
            "{err:?}"
        );
        assert!(err
            .to_string()
            .contains("response 1 at design point 9 is inf"));
        let short = y[..35].to_vec();
        let err = fit_many(&pts, &[y, short]).unwrap_err();
        assert_eq!(
            err,
            FitError::LengthMismatch {
                response: 1,
                len: 35,
                n: 36
            }
        );
    }

    #[test]
    fn fit_is_invariant_to_response_order() {
        let pts = d_optimal_design();
        let mut g = SplitMix64::new(99);
        let resp: Vec<Vec<f64>> = (0..7)
            .map(|_| pts.iter().map(|_| g.next_f64() * 10.0 - 5.0).collect())
            .collect();
        let fwd = fit_many(&pts, &resp).unwrap();
        let rev_in: Vec<Vec<f64>> = resp.iter().rev().cloned().collect();
        let rev = fit_many(&pts, &rev_in).unwrap();
        for (a, b) in fwd.iter().zip(rev.iter().rev()) {
            for k in 0..NTERMS {
                assert!((a.beta[k] - b.beta[k]).abs() <= 1e-12 * (1.0 + a.beta[k].abs()));
            }
            assert!((a.r2 - b.r2).abs() < 1e-12);
            assert!((a.rms - b.rms).abs() < 1e-12);
        }
        // Different responses give different fits (the check above is not
        // comparing a list with itself).
        assert!((fwd[0].beta[0] - fwd[6].beta[0]).abs() > 1e-6);
    }

    #[test]
    fn fit_is_invariant_to_point_order() {
        let pts = d_optimal_design();
        let mut g = SplitMix64::new(5);
        let y: Vec<f64> = pts.iter().map(|_| g.next_f64()).collect();
        let a = fit(&pts, &y).unwrap();
        let rp: Vec<Coded> = pts.iter().rev().cloned().collect();
        let ry: Vec<f64> = y.iter().rev().cloned().collect();
        let b = fit(&rp, &ry).unwrap();
        for k in 0..NTERMS {
            assert!((a.beta[k] - b.beta[k]).abs() < 1e-10);
        }
    }

    #[test]
    fn time_36_points_by_5000_responses() {
        let pts = d_optimal_design();
        let mut g = SplitMix64::new(11);
        let resp: Vec<Vec<f64>> = (0..5000)
            .map(|_| pts.iter().map(|_| g.next_f64()).collect())
            .collect();
        let t = std::time::Instant::now();
        let fits = fit_many(&pts, &resp).unwrap();
        let dt = t.elapsed();
        eprintln!(
            "fit_many: 36 points x 5000 responses in {:.3} ms",
            dt.as_secs_f64() * 1e3
        );
        assert_eq!(fits.len(), 5000);
        // Generous bound: a regression to per-response factorisation or
        // worse would be far slower in release, but the host may be loaded.
        assert!(dt.as_secs_f64() < 2.0, "{dt:?}");
    }
}
