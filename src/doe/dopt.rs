//! A D-optimal 36-run subset of the 3^6 grid for the
//! 28-term quadratic of Eq. (1).
//!
//! Why this design:
//! - 3 levels {-1, 0, 1} per variable are the fewest that identify the pure
//!   quadratic terms x_i^2 (on two levels x_i^2 is constant and aliases the
//!   intercept).
//! - D-optimality (maximum det X'X) minimises the volume of the coefficient
//!   confidence ellipsoid, so the 28 coefficients are pinned down with low
//!   variance from only 36 ngspice runs.
//! - Its points sit on the faces and corners of the cube, where the
//!   surrogate is used (variants at the ends of the ranges), rather than
//!   leaving the corners to extrapolation.
//! - No point is repeated: ngspice is deterministic, so a replicate costs a
//!   run and adds no information.
//!
//! Search: modified Fedorov exchange (Cook and Nachtsheim, 1980): from a
//! random start of 36 distinct grid points, visit each design point in turn
//! and swap it for the candidate outside the design that raises det X'X the
//! most (the Fedorov delta), until a full pass brings no gain; keep the best
//! of N_STARTS starts drawn from SplitMix64(TRAIN_SEED). The starts are
//! drawn in sequence and exchanged in parallel; the winner is chosen in
//! start order, so threads do not change the result.
//!
//! The result is pinned in D_OPTIMAL_DESIGN, which `d_optimal_design`
//! returns without searching (the search takes seconds, and a design that
//! moved would invalidate every cached training run). The test
//! `search_reproduces_the_pinned_design` reruns the search and must match
//! the table point for point.
//!
//! Reproducibility: the search uses only scalar IEEE arithmetic written
//! here (no BLAS-style kernels whose rounding depends on the CPU or a crate
//! version), and gains within TIE of each other go to the earliest
//! candidate or start, so rounding noise between symmetric candidates
//! cannot pick the winner.
use rayon::prelude::*;

use super::splitmix::SplitMix64;
use crate::fit::{design_matrix, numerical_rank, terms, NTERMS};
use crate::point::{Coded, NVAR};

/// Runs in the training design: 28 terms + 8 residual degrees of freedom.
pub const N_DOPT: usize = 36;
/// Seed of the exchange's random starts. Fixed: changing it changes the
/// design and so invalidates every cached training run.
pub const TRAIN_SEED: u64 = 0x1b5e_7a11_d0e0_0001;
/// Random starts of the exchange. The landscape has many local optima:
/// from TRAIN_SEED the best value found (ln det(X'X/n) = -19.01698, also
/// the best of 1500 starts from each of two other seeds) first appears at
/// start 972, while the median start ends near -20.46.
pub const N_STARTS: usize = 1000;
/// Gains (det ratio - 1, or ln det between starts) closer than this are
/// ties; a swap must gain more than this to count.
const TIE: f64 = 1e-9;
/// A Cholesky pivot below this fraction of the largest diagonal entry
/// marks X'X as singular.
const PIVOT_REL: f64 = 1e-10;

type Row = [f64; NTERMS];
type Sym = [[f64; NTERMS]; NTERMS];

/// The 3^6 full-factorial candidates in lexicographic order (x1 slowest).
pub fn candidates() -> Vec<Coded> {
    let n = 3usize.pow(NVAR as u32);
    (0..n)
        .map(|k| {
            let mut c = [0.0; NVAR];
            let mut r = k;
            for d in (0..NVAR).rev() {
                c[d] = (r % 3) as f64 - 1.0;
                r /= 3;
            }
            Coded(c)
        })
        .collect()
}

/// The D-optimal training design (N_DOPT points, sorted in candidate
/// order): the pinned result of the search from TRAIN_SEED.
pub fn d_optimal_design() -> Vec<Coded> {
    D_OPTIMAL_DESIGN
        .iter()
        .map(|r| Coded(r.map(f64::from)))
        .collect()
}

/// Output of `d_optimal(N_DOPT, TRAIN_SEED, N_STARTS)`, coded levels, in
/// candidate order. 21 points are cube corners and 15 have two variables at
/// 0; ln det(X'X/n) = -19.01698, cond(X'X) = 246.4.
const D_OPTIMAL_DESIGN: [[i8; NVAR]; N_DOPT] = [
    [-1, -1, -1, -1, 1, 1],
    [-1, -1, -1, 0, -1, 0],
    [-1, -1, -1, 1, 1, -1],
    [-1, -1, 0, 1, 0, 1],
    [-1, -1, 1, -1, -1, 1],
    [-1, -1, 1, -1, 1, -1],
    [-1, -1, 1, 1, -1, -1],
    [-1, 0, -1, -1, 0, -1],
    [-1, 0, 1, 0, 1, 1],
    [-1, 1, -1, -1, -1, 1],
    [-1, 1, -1, 1, -1, -1],
    [-1, 1, -1, 1, 1, 1],
    [-1, 1, 0, -1, 1, 0],
    [-1, 1, 1, -1, -1, -1],
    [-1, 1, 1, 1, -1, 1],
    [-1, 1, 1, 1, 1, -1],
    [0, -1, 0, -1, -1, -1],
    [0, -1, 1, 1, 1, 0],
    [0, 0, -1, 1, -1, 1],
    [0, 1, -1, 0, 1, -1],
    [0, 1, 1, -1, 0, 1],
    [1, -1, -1, -1, 1, -1],
    [1, -1, -1, 1, -1, -1],
    [1, -1, -1, 1, 1, 1],
    [1, -1, 1, -1, 1, 1],
    [1, -1, 1, 0, 0, -1],
    [1, -1, 1, 1, -1, 1],
    [1, 0, 0, 1, 1, -1],
    [1, 0, 1, -1, -1, 0],
    [1, 1, -1, -1, -1, -1],
    [1, 1, -1, -1, 1, 1],
    [1, 1, -1, 1, 0, 0],
    [1, 1, 0, 0, -1, 1],
    [1, 1, 1, -1, 1, -1],
    [1, 1, 1, 1, -1, -1],
    [1, 1, 1, 1, 1, 1],
];

/// (ln det(X'X/n), condition number of X'X) of `points` for the 28-term
/// model, from the singular values s of X: det X'X = prod s^2 and
/// cond(X'X) = (s_max/s_min)^2. A rank-deficient design gives
/// (-inf, +inf).
pub fn design_stats(points: &[Coded]) -> (f64, f64) {
    let n = points.len();
    if n < NTERMS {
        return (f64::NEG_INFINITY, f64::INFINITY);
    }
    let sv = design_matrix(points).svd(false, false).singular_values;
    let s = sv.as_slice();
    if numerical_rank(s, n, NTERMS) < NTERMS {
        return (f64::NEG_INFINITY, f64::INFINITY);
    }
    let logdet: f64 = s.iter().map(|v| 2.0 * v.ln() - (n as f64).ln()).sum();
    let smax = s.iter().cloned().fold(0.0, f64::max);
    let smin = s.iter().cloned().fold(f64::INFINITY, f64::min);
    (logdet, (smax / smin).powi(2))
}

/// Best of `starts` modified-Fedorov runs for an `n`-point design, as
/// candidate points sorted in candidate order. `d_optimal_design` is this
/// at (N_DOPT, TRAIN_SEED, N_STARTS); exposed so the pinned table can be
/// audited. Panics unless NTERMS <= n <= 729 and starts >= 1.
pub fn d_optimal(n: usize, seed: u64, starts: usize) -> Vec<Coded> {
    let cand = candidates();
    assert!(
        (NTERMS..=cand.len()).contains(&n) && starts >= 1,
        "d_optimal: {n} points, {starts} starts (need {NTERMS}..={} points, >= 1 start)",
        cand.len()
    );
    let f: Vec<Row> = cand.iter().map(|c| terms(&c.0)).collect();
    let mut rng = SplitMix64::new(seed);
    let begin: Vec<Vec<usize>> = (0..starts).map(|_| random_start(&f, n, &mut rng)).collect();
    let ends: Vec<(f64, Vec<usize>)> = begin.into_par_iter().map(|d| exchange(&f, d)).collect();
    let mut best: Option<(f64, Vec<usize>)> = None;
    for (logdet, design) in ends {
        if best.as_ref().is_none_or(|(b, _)| logdet > b + TIE) {
            best = Some((logdet, design));
        }
    }
    let (_, mut idx) = best.expect("at least one start");
    idx.sort_unstable();
    idx.into_iter().map(|k| cand[k]).collect()
}

/// One modified-Fedorov run from `design`; returns (ln det X'X, design).
fn exchange(f: &[Row], mut design: Vec<usize>) -> (f64, Vec<usize>) {
    let mut in_design = vec![false; f.len()];
    for k in &design {
        in_design[*k] = true;
    }
    let mut m = information(f, &design);
    loop {
        // M^-1 and d[j] = f_j' M^-1 f_j afresh from the exact integer M at
        // each pass; within a pass they follow each swap by two rank-one
        // (Sherman-Morrison) updates.
        let mut minv = inverse(&m).expect("an exchange only raises det X'X");
        let mut d: Vec<f64> = f.iter().map(|fj| dot(fj, &mat_vec(&minv, fj))).collect();
        let mut improved = false;
        for slot in 0..design.len() {
            let i = design[slot];
            let h = mat_vec(&minv, &f[i]);
            let mut best = (0.0, usize::MAX);
            for j in 0..f.len() {
                if in_design[j] {
                    continue;
                }
                let d_ij = dot(&h, &f[j]);
                // det(M - f_i f_i' + f_j f_j') / det(M) - 1.
                let delta = d[j] - (d[i] * d[j] - d_ij * d_ij) - d[i];
                if delta > best.0 + TIE {
                    best = (delta, j);
                }
            }
            let k = best.1;
            if k == usize::MAX {
                continue;
            }
            rank_one(&mut minv, &mut d, f, k, 1.0);
            rank_one(&mut minv, &mut d, f, i, -1.0);
            // Entries of f are -1, 0, 1: M stays integer and exact.
            for r in 0..NTERMS {
                for c in 0..NTERMS {
                    m[r][c] += f[k][r] * f[k][c] - f[i][r] * f[i][c];
                }
            }
            in_design[i] = false;
            in_design[k] = true;
            design[slot] = k;
            improved = true;
        }
        if !improved {
            break;
        }
    }
    let l = cholesky(&m).expect("an exchange only raises det X'X");
    (log_det(&l), design)
}

/// Sherman-Morrison for M +- f_k f_k' (sign = +1 adds the point, -1
/// removes it): updates M^-1 and every d[j].
fn rank_one(minv: &mut Sym, d: &mut [f64], f: &[Row], k: usize, sign: f64) {
    let g = mat_vec(minv, &f[k]);
    let denom = 1.0 + sign * d[k];
    for r in 0..NTERMS {
        for c in 0..NTERMS {
            minv[r][c] -= sign * g[r] * g[c] / denom;
        }
    }
    for (j, fj) in f.iter().enumerate() {
        let t = dot(&g, fj);
        d[j] -= sign * t * t / denom;
    }
}

fn mat_vec(a: &Sym, x: &Row) -> Row {
    let mut y = [0.0; NTERMS];
    for r in 0..NTERMS {
        y[r] = dot(&a[r], x);
    }
    y
}

/// `n` distinct random candidates whose X'X is nonsingular.
fn random_start(f: &[Row], n: usize, rng: &mut SplitMix64) -> Vec<usize> {
    let ncand = f.len();
    for _ in 0..1000 {
        // Partial Fisher-Yates: the first n of a random permutation.
        let mut perm: Vec<usize> = (0..ncand).collect();
        for k in 0..n {
            let r = k + rng.below((ncand - k) as u64) as usize;
            perm.swap(k, r);
        }
        perm.truncate(n);
        if cholesky(&information(f, &perm)).is_some() {
            return perm;
        }
    }
    panic!("no nonsingular random start of {n} points in 1000 draws");
}

fn dot(a: &Row, b: &Row) -> f64 {
    let mut s = 0.0;
    for k in 0..NTERMS {
        s += a[k] * b[k];
    }
    s
}

/// X'X of the design rows.
fn information(f: &[Row], design: &[usize]) -> Sym {
    let mut m = [[0.0; NTERMS]; NTERMS];
    for k in design {
        for r in 0..NTERMS {
            for c in 0..NTERMS {
                m[r][c] += f[*k][r] * f[*k][c];
            }
        }
    }
    m
}

/// Lower Cholesky factor of `m`, or None if `m` is not numerically
/// positive definite.
fn cholesky(m: &Sym) -> Option<Sym> {
    let scale = (0..NTERMS).map(|k| m[k][k]).fold(0.0, f64::max);
    let mut l = [[0.0; NTERMS]; NTERMS];
    for j in 0..NTERMS {
        let mut s = m[j][j];
        for k in 0..j {
            s -= l[j][k] * l[j][k];
        }
        // Negated so that a NaN pivot also counts as singular.
        if !(s > PIVOT_REL * scale) {
            return None;
        }
        l[j][j] = s.sqrt();
        for i in j + 1..NTERMS {
            let mut s = m[i][j];
            for k in 0..j {
                s -= l[i][k] * l[j][k];
            }
            l[i][j] = s / l[j][j];
        }
    }
    Some(l)
}

fn log_det(l: &Sym) -> f64 {
    (0..NTERMS).map(|k| 2.0 * l[k][k].ln()).sum()
}

/// M^-1 from the Cholesky factor (M = L L', solved column by column), or
/// None if M is singular.
fn inverse(m: &Sym) -> Option<Sym> {
    let l = cholesky(m)?;
    let mut inv = [[0.0; NTERMS]; NTERMS];
    for col in 0..NTERMS {
        // L y = e_col, then L' x = y.
        let mut y = [0.0; NTERMS];
        for r in 0..NTERMS {
            let mut s = if r == col { 1.0 } else { 0.0 };
            for k in 0..r {
                s -= l[r][k] * y[k];
            }
            y[r] = s / l[r][r];
        }
        for r in (0..NTERMS).rev() {
            let mut s = y[r];
            for k in r + 1..NTERMS {
                s -= l[k][r] * inv[k][col];
            }
            inv[r][col] = s / l[r][r];
        }
    }
    Some(inv)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::doe::pairs_with_all_corners;

    fn rows() -> Vec<Row> {
        candidates().iter().map(|c| terms(&c.0)).collect()
    }

    #[test]
    fn search_reproduces_the_pinned_design() {
        let searched = format!("{:?}", d_optimal(N_DOPT, TRAIN_SEED, N_STARTS));
        assert_eq!(searched, format!("{:?}", d_optimal_design()));
    }

    /// A short search (16 starts) gives the same design on one thread and
    /// on three (the winner is chosen in start order, not finishing order),
    /// and that design is the one recorded here: ln det(X'X/n), cond(X'X)
    /// and its first and last points. Another seed gives another design.
    #[test]
    fn search_is_deterministic() {
        let on = |threads: usize| {
            rayon::ThreadPoolBuilder::new()
                .num_threads(threads)
                .build()
                .unwrap()
                .install(|| d_optimal(N_DOPT, TRAIN_SEED, 16))
        };
        let a = on(1);
        assert_eq!(a, on(3), "one thread and three differ");
        let (logdet, cond) = design_stats(&a);
        assert!((logdet - (-20.196879789394256)).abs() < 1e-9, "{logdet}");
        assert!((cond - 145.15646858410793).abs() < 1e-6, "{cond}");
        assert_eq!(a[0].0, [-1.0, -1.0, -1.0, -1.0, 1.0, 0.0]);
        assert_eq!(a[35].0, [1.0, 1.0, 1.0, 1.0, 1.0, -1.0]);
        assert_ne!(a, d_optimal(N_DOPT, TRAIN_SEED + 1, 16));
    }

    #[test]
    fn design_has_36_distinct_grid_points_of_full_rank() {
        let d = d_optimal_design();
        assert_eq!(d.len(), N_DOPT);
        let cand = candidates();
        assert_eq!(cand.len(), 729);
        for p in &d {
            assert!(cand.contains(p), "{p:?} not on the 3^6 grid");
        }
        for a in 0..d.len() {
            for b in a + 1..d.len() {
                assert_ne!(d[a], d[b], "duplicate design point {a}, {b}");
            }
        }
        let sv = design_matrix(&d).svd(false, false).singular_values;
        assert_eq!(numerical_rank(sv.as_slice(), d.len(), NTERMS), NTERMS);
    }

    #[test]
    fn pinned_design_stats() {
        let d = d_optimal_design();
        let (logdet, cond) = design_stats(&d);
        eprintln!("ln det(X'X/n) = {logdet:.9}, cond(X'X) = {cond:.6}");
        assert!((logdet - (-19.016979467)).abs() < 1e-8, "{logdet}");
        assert!((cond - 246.4331).abs() < 1e-3, "{cond}");
        let zeros: Vec<usize> = d
            .iter()
            .map(|p| p.0.iter().filter(|v| **v == 0.0).count())
            .collect();
        assert_eq!(zeros.iter().filter(|z| **z == 0).count(), 21);
        assert_eq!(zeros.iter().filter(|z| **z == 2).count(), 15);
    }

    #[test]
    fn exchange_beats_random_designs() {
        let (best, _) = design_stats(&d_optimal_design());
        let cand = candidates();
        let f = rows();
        let mut rng = SplitMix64::new(1);
        for _ in 0..20 {
            let start = random_start(&f, N_DOPT, &mut rng);
            let pts: Vec<Coded> = start.iter().map(|k| cand[*k]).collect();
            let (random, _) = design_stats(&pts);
            let (ld, _) = exchange(&f, start);
            let ex = ld - NTERMS as f64 * (N_DOPT as f64).ln();
            assert!(
                random < ex && ex <= best + 1e-9,
                "{random} -> {ex}, best {best}"
            );
        }
    }

    #[test]
    fn fedorov_delta_is_the_determinant_ratio() {
        // delta for swapping design point i with candidate j equals
        // det(M')/det(M) - 1 computed from two Cholesky factorisations.
        let f = rows();
        let mut rng = SplitMix64::new(3);
        let design = random_start(&f, N_DOPT, &mut rng);
        let m = information(&f, &design);
        let minv = inverse(&m).unwrap();
        let (i, j) = (
            design[5],
            (0..f.len()).find(|k| !design.contains(k)).unwrap(),
        );
        let d_ii = dot(&f[i], &mat_vec(&minv, &f[i]));
        let d_jj = dot(&f[j], &mat_vec(&minv, &f[j]));
        let d_ij = dot(&f[i], &mat_vec(&minv, &f[j]));
        let delta = d_jj - (d_ii * d_jj - d_ij * d_ij) - d_ii;
        let mut swapped = design.clone();
        swapped[5] = j;
        let m2 = information(&f, &swapped);
        let ratio = (log_det(&cholesky(&m2).unwrap()) - log_det(&cholesky(&m).unwrap())).exp();
        assert!(
            (delta - (ratio - 1.0)).abs() < 1e-9 * ratio.max(1.0),
            "{delta} vs {}",
            ratio - 1.0
        );
    }

    #[test]
    fn rank_one_updates_track_the_inverse() {
        let f = rows();
        let mut rng = SplitMix64::new(4);
        let design = random_start(&f, N_DOPT, &mut rng);
        let m = information(&f, &design);
        let mut minv = inverse(&m).unwrap();
        let mut d: Vec<f64> = f.iter().map(|fj| dot(fj, &mat_vec(&minv, fj))).collect();
        let (i, k) = (
            design[0],
            (0..f.len()).find(|k| !design.contains(k)).unwrap(),
        );
        rank_one(&mut minv, &mut d, &f, k, 1.0);
        rank_one(&mut minv, &mut d, &f, i, -1.0);
        let mut swapped = design.clone();
        swapped[0] = k;
        let direct = inverse(&information(&f, &swapped)).unwrap();
        for r in 0..NTERMS {
            for c in 0..NTERMS {
                assert!((minv[r][c] - direct[r][c]).abs() < 1e-9, "({r},{c})");
            }
        }
        for (j, fj) in f.iter().enumerate() {
            assert!((d[j] - dot(fj, &mat_vec(&direct, fj))).abs() < 1e-9);
        }
    }

    #[test]
    fn cholesky_refuses_a_singular_information_matrix() {
        // 27 points cannot identify 28 terms.
        let f = rows();
        assert!(cholesky(&information(&f, &(0..27).collect::<Vec<_>>())).is_none());
        assert!(inverse(&information(&f, &(0..27).collect::<Vec<_>>())).is_none());
        // All of the grid is nonsingular.
        assert!(cholesky(&information(&f, &(0..729).collect::<Vec<_>>())).is_some());
    }

    #[test]
    fn corner_pairs_of_the_training_design() {
        let d = d_optimal_design();
        let pairs = pairs_with_all_corners(&d);
        for i in 0..NVAR {
            for j in i + 1..NVAR {
                eprintln!(
                    "pair (x{}, x{}): all four corners {}",
                    i + 1,
                    j + 1,
                    pairs.contains(&(i, j))
                );
            }
        }
        // The design gives every pair all four (+-1, +-1) corners.
        assert_eq!(pairs.len(), 15);
    }

    #[test]
    fn design_stats_of_singular_and_short_designs() {
        let short = &d_optimal_design()[..27];
        assert_eq!(design_stats(short), (f64::NEG_INFINITY, f64::INFINITY));
        let flat: Vec<Coded> = candidates().into_iter().filter(|p| p.0[5] == 0.0).collect();
        assert_eq!(design_stats(&flat), (f64::NEG_INFINITY, f64::INFINITY));
    }

    #[test]
    fn design_stats_agree_with_cholesky_and_eigenvalues() {
        // Independent routes on the full factorial: ln det(X'X/n) from a
        // Cholesky factor of X'X/n, cond(X'X) from its eigenvalues.
        let pts = candidates();
        let x = design_matrix(&pts);
        let m = (x.transpose() * &x) / pts.len() as f64;
        let chol = m.clone().cholesky().unwrap();
        let direct: f64 = chol.l().diagonal().iter().map(|v| 2.0 * v.ln()).sum();
        let eig = m.symmetric_eigen().eigenvalues;
        let cond = eig.max() / eig.min();
        let (logdet, c) = design_stats(&pts);
        assert!((logdet - direct).abs() < 1e-9, "{logdet} vs {direct}");
        assert!((c / cond - 1.0).abs() < 1e-9, "{c} vs {cond}");
    }
}
