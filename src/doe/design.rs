//! The training design: a composite of the corner points of the D-optimal
//! 3-level design (dopt.rs) and a maximin Latin hypercube.
//!
//! Why this design:
//! - The corners (21 of the 36 D-optimal points have every variable at +-1)
//!   pin the quadratic at the ends of the ranges, where variants are asked
//!   for, so the surface is not extrapolated there.
//! - The Latin hypercube (N_LHS points, one per stratum in each variable,
//!   spread by the maximin distance) fills the interior, where the held-out
//!   points fall. Eq. (1) cannot follow every response exactly over the
//!   +-100 mV range; with interior points the least-squares quadratic is the
//!   best fit over the whole box instead of at its faces.
//! - Measured on 2026-12-17 (reports/irsmith.md, "Designs compared"): the
//!   D-optimal design alone missed the held-out delay limit by up to 2.1
//!   times at slow input slews, a Latin hypercube alone missed it by 2 times
//!   at the pair corners; the composite stays within it on every delay table
//!   but the cell_fall of nand3_1 arcs B and C (UNMET.md). The hold-out
//!   points were used for that comparison of designs; no fit ever used them.
//! 69 runs in all (28 terms + 41 margin), every point distinct.
use super::dopt::d_optimal_design;
use super::splitmix::SplitMix64;
use crate::point::{Coded, NVAR};

/// Latin hypercube size.
pub const N_LHS: usize = 48;
/// Seed of the hypercube's permutations.
pub const LHS_SEED: u64 = 0x1a75_0c0b_e5ee_d003;
/// Hypercubes drawn; the one with the largest smallest distance is kept.
pub const LHS_TRIES: usize = 3000;

/// The D-optimal points with every variable at a corner level.
pub fn corner_points() -> Vec<Coded> {
    d_optimal_design().into_iter().filter(|p| p.0.iter().all(|v| v.abs() == 1.0)).collect()
}

/// A maximin Latin hypercube of `n` points in [-1, 1]^6: each variable
/// takes the centres of n equal strata, stretched so the outer centres sit
/// on -1 and +1; of `tries` random hypercubes the one whose closest pair is
/// farthest apart is kept (first one on ties).
pub fn maximin_lhs(n: usize, seed: u64, tries: usize) -> Vec<Coded> {
    assert!(n >= 2 && tries >= 1);
    let mut g = SplitMix64::new(seed);
    let level = |k: usize| ((k as f64 + 0.5) / n as f64 * 2.0 - 1.0) / (1.0 - 1.0 / n as f64);
    let mut best: Option<(f64, Vec<Coded>)> = None;
    for _ in 0..tries {
        let mut cols = Vec::with_capacity(NVAR);
        for _ in 0..NVAR {
            // Fisher-Yates from SplitMix64.
            let mut perm: Vec<usize> = (0..n).collect();
            for i in (1..n).rev() {
                let j = g.below(i as u64 + 1) as usize;
                perm.swap(i, j);
            }
            cols.push(perm);
        }
        let pts: Vec<Coded> = (0..n)
            .map(|i| {
                let mut c = [0.0; NVAR];
                for d in 0..NVAR {
                    c[d] = level(cols[d][i]);
                }
                Coded(c)
            })
            .collect();
        let mut dmin = f64::INFINITY;
        for a in 0..n {
            for b in (a + 1)..n {
                let d: f64 = (0..NVAR).map(|k| (pts[a].0[k] - pts[b].0[k]).powi(2)).sum();
                dmin = dmin.min(d);
            }
        }
        if best.as_ref().is_none_or(|(b, _)| dmin > *b) {
            best = Some((dmin, pts));
        }
    }
    best.expect("tries >= 1").1
}

/// Seed of the study pool's hypercube.
pub const POOL_SEED: u64 = 0x9001_c0de_5eed_0004;
/// Points of the study pool's hypercube.
pub const N_POOL_LHS: usize = 96;

/// Candidate points from which training designs are assembled and compared
/// in the study (`irsmith characterise --set pool`): the 15 D-optimal points
/// that are not cube corners, the 12 face centres, the centre and a
/// maximin Latin hypercube of N_POOL_LHS points from POOL_SEED. No gate
/// reads them.
pub fn candidate_pool() -> Vec<Coded> {
    let mut v: Vec<Coded> = d_optimal_design().into_iter().filter(|p| p.0.iter().any(|x| x.abs() != 1.0)).collect();
    for d in 0..NVAR {
        for s in [-1.0, 1.0] {
            let mut c = [0.0; NVAR];
            c[d] = s;
            v.push(Coded(c));
        }
    }
    v.push(Coded([0.0; NVAR]));
    v.extend(maximin_lhs(N_POOL_LHS, POOL_SEED, LHS_TRIES));
    v
}

/// The training design: corner points, then the hypercube.
pub fn training_design() -> Vec<Coded> {
    let mut v = corner_points();
    v.extend(maximin_lhs(N_LHS, LHS_SEED, LHS_TRIES));
    v
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::doe::holdout_points;

    #[test]
    fn composite_is_deterministic_distinct_in_range_and_full_rank() {
        let a = training_design();
        assert_eq!(a.len(), 21 + N_LHS);
        // Fixed: the corners are the pinned D-optimal table's, and the first
        // and last hypercube points are those the run of 2026-12-17
        // simulated (results/train.json, train-21 and train-68), bit for
        // bit. Another seed, number of tries or stratum level moves them.
        assert_eq!(a[..21], corner_points()[..]);
        assert_eq!(a[21].0, [0.9148936170212766, 0.48936170212765967, -0.7446808510638299, -0.4042553191489362, 0.10638297872340434, 0.4042553191489361]);
        assert_eq!(a[68].0, [-0.23404255319148934, -1.0, 0.06382978723404256, 1.0000000000000002, 0.23404255319148945, -0.36170212765957444]);
        // The kept hypercube's smallest squared distance, as that run's.
        let h = &a[21..];
        let mut dmin = f64::INFINITY;
        for i in 0..h.len() {
            for j in (i + 1)..h.len() {
                dmin = dmin.min((0..NVAR).map(|k| (h[i].0[k] - h[j].0[k]).powi(2)).sum::<f64>());
            }
        }
        assert!((dmin - 0.6210955183340878).abs() < 1e-12, "{dmin}");
        assert!(a.iter().all(|p| p.in_range()));
        for i in 0..a.len() {
            for j in (i + 1)..a.len() {
                assert_ne!(a[i], a[j], "points {i} and {j} coincide");
            }
        }
        let (_, cond) = crate::doe::design_stats(&a);
        assert!(cond.is_finite() && cond < 1e4, "condition number {cond}");
        for h in holdout_points() {
            assert!(!crate::doe::is_training_point(&h));
        }
    }

    #[test]
    fn hypercube_has_one_point_per_stratum_and_reaches_the_ends() {
        let p = maximin_lhs(N_LHS, LHS_SEED, 50);
        for d in 0..NVAR {
            let mut v: Vec<f64> = p.iter().map(|c| c.0[d]).collect();
            v.sort_by(|a, b| a.partial_cmp(b).unwrap());
            assert!((v[0] + 1.0).abs() < 1e-12 && (v[N_LHS - 1] - 1.0).abs() < 1e-12);
            for k in 1..N_LHS {
                let step = v[k] - v[k - 1];
                assert!((step - 2.0 / (N_LHS as f64 - 1.0)).abs() < 1e-12, "variable {d}: uneven strata");
            }
        }
    }

    #[test]
    fn more_tries_never_shrink_the_smallest_distance() {
        let dmin = |p: &[Coded]| {
            let mut m = f64::INFINITY;
            for a in 0..p.len() {
                for b in (a + 1)..p.len() {
                    m = m.min((0..NVAR).map(|k| (p[a].0[k] - p[b].0[k]).powi(2)).sum::<f64>());
                }
            }
            m
        };
        assert!(dmin(&maximin_lhs(20, 7, 200)) >= dmin(&maximin_lhs(20, 7, 20)));
    }

    #[test]
    fn corners_are_the_all_corner_d_optimal_points() {
        let c = corner_points();
        assert_eq!(c.len(), 21);
        assert!(c.iter().all(|p| p.0.iter().all(|v| v.abs() == 1.0)));
    }
}
