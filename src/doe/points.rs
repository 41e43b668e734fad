//! Hold-out and check points: everything that is not the training design.
use super::design::training_design;
use super::splitmix::SplitMix64;
use crate::point::{Coded, NVAR};

/// Hold-out points: never fitted, only compared against direct runs.
pub const N_HOLDOUT: usize = 20;
/// Seed of the hold-out points; fixed and different from TRAIN_SEED.
pub const HOLDOUT_SEED: u64 = 0x40d0_0a7e_5eed_0002;
/// Two points closer than this in every coordinate are the same point.
const SAME_POINT_TOL: f64 = 1e-9;

/// N_HOLDOUT points uniform in [-1, 1)^6 from SplitMix64(HOLDOUT_SEED).
/// The caller keeps them out of every fit (see [`is_training_point`]).
pub fn holdout_points() -> Vec<Coded> {
    uniform_points(HOLDOUT_SEED, N_HOLDOUT)
}

/// `count` points uniform in [-1, 1)^6, coordinates drawn in order x1..x6.
fn uniform_points(seed: u64, count: usize) -> Vec<Coded> {
    let mut g = SplitMix64::new(seed);
    (0..count)
        .map(|_| {
            let mut c = [0.0; NVAR];
            for v in c.iter_mut() {
                *v = 2.0 * g.next_f64() - 1.0;
            }
            Coded(c)
        })
        .collect()
}

/// True when `p` coincides (to 1e-9 in every coordinate) with a point of
/// the training design.
pub fn is_training_point(p: &Coded) -> bool {
    training_design().iter().any(|t| same_point(t, p))
}

fn same_point(a: &Coded, b: &Coded) -> bool {
    a.0.iter()
        .zip(&b.0)
        .all(|(x, y)| (x - y).abs() <= SAME_POINT_TOL)
}

/// The four points (+-1, +-1) on variables `i`, `j` (0-based, distinct),
/// all others at 0, in the order (-,-), (-,+), (+,-), (+,+). A wrong cross
/// term beta_ij shows at these corners first. Panics on a bad pair (a
/// caller bug).
pub fn pair_corners(i: usize, j: usize) -> Vec<Coded> {
    assert!(
        i < NVAR && j < NVAR && i != j,
        "pair_corners({i}, {j}): need two distinct variables of 0..{NVAR}"
    );
    let mut out = Vec::with_capacity(4);
    for si in [-1.0, 1.0] {
        for sj in [-1.0, 1.0] {
            let mut c = [0.0; NVAR];
            c[i] = si;
            c[j] = sj;
            out.push(Coded(c));
        }
    }
    out
}

/// Pairs (i, j), i < j, for which `points` hold all four sign combinations
/// (x_i, x_j) = (+-1, +-1), whatever the other coordinates.
pub fn pairs_with_all_corners(points: &[Coded]) -> Vec<(usize, usize)> {
    let mut out = Vec::new();
    for i in 0..NVAR {
        for j in i + 1..NVAR {
            let mut seen = [false; 4];
            for p in points {
                let (a, b) = (p.0[i], p.0[j]);
                if a.abs() == 1.0 && b.abs() == 1.0 {
                    seen[2 * usize::from(a > 0.0) + usize::from(b > 0.0)] = true;
                }
            }
            if seen.iter().all(|s| *s) {
                out.push((i, j));
            }
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn holdout_is_fixed_in_range_distinct_and_off_the_training_design() {
        let h = holdout_points();
        assert_eq!(h.len(), N_HOLDOUT);
        assert_eq!(format!("{h:?}"), format!("{:?}", holdout_points()));
        for (k, p) in h.iter().enumerate() {
            assert!(p.in_range(), "hold-out {k} {p:?} out of range");
            assert!(!is_training_point(p), "hold-out {k} is a training point");
            for q in &h[k + 1..] {
                assert!(!same_point(p, q));
            }
        }
        // Uniform draws are not stuck on the grid: some coordinate of every
        // point is strictly inside (-1, 1) and off 0.
        assert!(h
            .iter()
            .all(|p| p.0.iter().any(|v| v.abs() > 1e-3 && v.abs() < 1.0 - 1e-3)));
    }

    #[test]
    fn holdout_spreads_over_the_range() {
        // 20 uniform draws per variable: each variable takes both signs.
        let h = holdout_points();
        for v in 0..NVAR {
            let lo = h.iter().map(|p| p.0[v]).fold(f64::INFINITY, f64::min);
            let hi = h.iter().map(|p| p.0[v]).fold(f64::NEG_INFINITY, f64::max);
            assert!(lo < 0.0 && hi > 0.0, "variable {v}: [{lo}, {hi}]");
        }
    }

    #[test]
    fn different_seeds_give_different_holdout_sets() {
        assert_ne!(HOLDOUT_SEED, super::super::dopt::TRAIN_SEED);
        let a = uniform_points(HOLDOUT_SEED, N_HOLDOUT);
        let b = uniform_points(HOLDOUT_SEED + 1, N_HOLDOUT);
        assert!(a.iter().zip(&b).all(|(p, q)| !same_point(p, q)));
    }

    #[test]
    fn is_training_point_on_both_sides_of_its_tolerance() {
        let d = training_design();
        for p in &d {
            assert!(is_training_point(p));
        }
        let mut near = d[0];
        near.0[3] += 0.5 * SAME_POINT_TOL;
        assert!(is_training_point(&near));
        let mut off = d[0];
        off.0[3] += 2.0 * SAME_POINT_TOL;
        assert!(!is_training_point(&off));
    }

    #[test]
    fn pair_corners_are_the_four_sign_combinations() {
        let c = pair_corners(1, 4);
        let want = [(-1.0, -1.0), (-1.0, 1.0), (1.0, -1.0), (1.0, 1.0)];
        assert_eq!(c.len(), 4);
        for (p, (a, b)) in c.iter().zip(want) {
            assert_eq!((p.0[1], p.0[4]), (a, b));
            for v in [0, 2, 3, 5] {
                assert_eq!(p.0[v], 0.0);
            }
        }
        assert_eq!(pairs_with_all_corners(&c), vec![(1, 4)]);
    }

    #[test]
    fn pairs_with_all_corners_needs_all_four() {
        let mut c = pair_corners(0, 5);
        c.pop();
        assert!(pairs_with_all_corners(&c).is_empty());
        // A coordinate at 0.99 is not a corner.
        let mut c = pair_corners(0, 5);
        c[3].0[0] = 0.99;
        assert!(pairs_with_all_corners(&c).is_empty());
    }

    #[test]
    #[should_panic(expected = "two distinct variables")]
    fn pair_corners_rejects_a_repeated_variable() {
        pair_corners(2, 2);
    }
}
