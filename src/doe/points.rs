//! Hold-out and check points: everything that is not the training design.
use super::splitmix::SplitMix64;
use crate::point::{Coded, NVAR};

/// Hold-out points: never fitted, never used to choose anything, only
/// compared against direct runs by the held-out gate.
pub const N_HOLDOUT: usize = 20;
/// Seed of the hold-out points; fixed and different from every other seed.
/// Redrawn once (issue "variant libraries", item 3) as a Latin hypercube:
/// the earlier uniform draw from 0x40d0_0a7e_5eed_0002 left L ratio N below
/// 1.027 unvisited and had been used to compare training designs.
pub const HOLDOUT_SEED: u64 = 0x40d0_0a7e_5eed_0b0e;
/// Selection points: every choice made while designing the fit (training
/// design, response transforms, terms) is judged on these, never on the
/// hold-out points.
pub const N_SELECTION: usize = 20;
/// Seed of the selection points; fixed, the project's third seed.
pub const SELECTION_SEED: u64 = 0x5e1e_c7a5_eed0_0003;
/// Two points closer than this in every coordinate are the same point.
const SAME_POINT_TOL: f64 = 1e-9;

/// N_HOLDOUT points of a Latin hypercube from SplitMix64(HOLDOUT_SEED). The
/// caller keeps them out of every fit and every choice (see
/// [`is_training_point`], [`is_selection_point`]).
pub fn holdout_points() -> Vec<Coded> {
    jittered_lhs(HOLDOUT_SEED, N_HOLDOUT)
}

/// N_SELECTION points of a Latin hypercube from SplitMix64(SELECTION_SEED),
/// drawn the same way as the hold-out points so that a choice made on them
/// is judged on the same spread.
pub fn selection_points() -> Vec<Coded> {
    jittered_lhs(SELECTION_SEED, N_SELECTION)
}

/// A Latin hypercube of `n` points in [-1, 1]^6: each variable's range is
/// cut into n equal strata, every stratum holds one point, at a uniform
/// place inside it. Per variable x1..x6: a Fisher-Yates permutation of the
/// strata, then one uniform draw per point. So each variable's whole range
/// is visited, its ends included (the lowest stratum of an L ratio is
/// 1.000..1.005).
pub fn jittered_lhs(seed: u64, n: usize) -> Vec<Coded> {
    assert!(n >= 1, "jittered_lhs: no points");
    let mut g = SplitMix64::new(seed);
    let mut pts = vec![[0.0; NVAR]; n];
    for d in 0..NVAR {
        let mut perm: Vec<usize> = (0..n).collect();
        for i in (1..n).rev() {
            let j = g.below(i as u64 + 1) as usize;
            perm.swap(i, j);
        }
        for (i, p) in pts.iter_mut().enumerate() {
            p[d] = -1.0 + 2.0 * (perm[i] as f64 + g.next_f64()) / n as f64;
        }
    }
    pts.into_iter().map(Coded).collect()
}

/// `count` points uniform in [-1, 1)^6, coordinates drawn in order x1..x6
/// (the scoring draws of studies; no gate uses them).
pub fn uniform_points(seed: u64, count: usize) -> Vec<Coded> {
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

/// A fresh draw of points uniform over the whole box, scored by `irsmith
/// study` once the fit is chosen: a score, never a gate, and never used to
/// choose anything.
pub const SCORE_SEED: u64 = 0x5c0e_d4a3_f3e5_0007;
pub const SCORE_POINTS: usize = 10;

/// The pair corners of every pair of variables but `except` (the corners
/// gate's own pair): 56 points at the ends of two ranges at once, for the
/// study of training designs (`irsmith characterise --set edges`); no gate
/// reads them.
pub fn edge_points(except: (usize, usize)) -> Vec<Coded> {
    let mut v = Vec::new();
    for i in 0..NVAR {
        for j in i + 1..NVAR {
            if (i, j) != except {
                v.extend(pair_corners(i, j));
            }
        }
    }
    v
}

/// The 2^6 = 64 vertices of the coded box, every variable at an end of its
/// range: the `vertices` set, judged by `irsmith validate` beside the
/// held-out points and the dVth pair corners. A quadratic's error against a
/// response with higher-order terms grows towards the ends of the range and
/// is greatest where every variable is at an end at once, which neither the
/// held-out Latin hypercube nor the pair corners (the other four variables
/// nominal) reach. Vertex k has x_(d+1) = +1 where bit 5 - d of k is set,
/// -1 elsewhere (x1 the most significant bit): vertex 0 is all -1, 63 all
/// +1. Some vertices are training points of a design that holds all-corner
/// groups; they are judged all the same (a fit's residual at a point it saw
/// is an error of what is written there too), and no vertex is called held
/// out.
pub fn box_vertices() -> Vec<Coded> {
    (0..1usize << NVAR)
        .map(|k| {
            let mut c = [0.0; NVAR];
            for (d, v) in c.iter_mut().enumerate() {
                *v = if k >> (NVAR - 1 - d) & 1 == 1 { 1.0 } else { -1.0 };
            }
            Coded(c)
        })
        .collect()
}

/// True when `p` is one of the selection points.
pub fn is_selection_point(p: &Coded) -> bool {
    selection_points().iter().any(|t| same_point(t, p))
}

/// True when `p` is one of the hold-out points.
pub fn is_holdout_point(p: &Coded) -> bool {
    holdout_points().iter().any(|t| same_point(t, p))
}

/// True when `p` coincides (to 1e-9 in every coordinate) with a point of
/// the training design.
pub fn is_training_point(p: &Coded) -> bool {
    super::design::candidate_pool().iter().any(|t| same_point(t, p))
}

pub fn same_point(a: &Coded, b: &Coded) -> bool {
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
    use crate::doe::design::training_design;

    #[test]
    fn holdout_is_fixed_in_range_distinct_and_off_the_training_design() {
        let h = holdout_points();
        assert_eq!(h.len(), N_HOLDOUT);
        // Fixed: the first and last points are those the run of 2026-12-17
        // simulated (results/holdout.json, hold-00 and hold-19), bit for
        // bit. Another seed, draw order or stratum formula moves them.
        assert_eq!(h[0].0, [0.2507564512356186, 0.44595221908421356, 0.8409247323130351, 0.9638441248288423, -0.36356318138618715, -0.7796546981269447]);
        assert_eq!(h[19].0, [0.012700839243544593, -0.5350557260412157, -0.8422014098438118, 0.5314721074839721, -0.9596733783305681, 0.2081985632051757]);
        assert_eq!(selection_points()[0].0, [0.31378313311075523, -0.5842976145322083, 0.9180128685409852, 0.7029975040747725, -0.7912496448163197, -0.17156956881973395]);
        for (k, p) in h.iter().enumerate() {
            assert!(p.in_range(), "hold-out {k} {p:?} out of range");
            assert!(!is_training_point(p), "hold-out {k} is a training point");
            for q in &h[k + 1..] {
                assert!(!same_point(p, q));
            }
        }
        // The draws are not stuck on the grid: some coordinate of every
        // point is strictly inside (-1, 1) and off 0.
        assert!(h
            .iter()
            .all(|p| p.0.iter().any(|v| v.abs() > 1e-3 && v.abs() < 1.0 - 1e-3)));
    }

    /// One point in each of the n strata of every variable, for the hold-out
    /// and the selection set: the ends of every range are visited (the L
    /// ratios' lowest stratum is 1.000..1.005, where the kit's cells sit).
    #[test]
    fn holdout_and_selection_are_latin_hypercubes() {
        for (name, h, n) in [("hold-out", holdout_points(), N_HOLDOUT), ("selection", selection_points(), N_SELECTION)] {
            assert_eq!(h.len(), n);
            for v in 0..NVAR {
                let mut strata: Vec<usize> = h.iter().map(|p| ((p.0[v] + 1.0) / 2.0 * n as f64).floor() as usize).collect();
                strata.sort_unstable();
                assert_eq!(strata, (0..n).collect::<Vec<_>>(), "{name} variable {v}");
            }
        }
        // The lowest L ratio N of the hold-out set is within its first stratum.
        let lo = holdout_points().iter().map(|p| p.0[3]).fold(f64::INFINITY, f64::min);
        assert!(lo < -0.9, "{lo}");
    }

    #[test]
    fn seeds_differ_and_sets_are_disjoint() {
        let seeds = [HOLDOUT_SEED, SELECTION_SEED, super::super::dopt::TRAIN_SEED, super::super::design::LHS_SEED, super::super::design::LHS48_SEED];
        for i in 0..seeds.len() {
            for j in i + 1..seeds.len() {
                assert_ne!(seeds[i], seeds[j]);
            }
        }
        for p in holdout_points() {
            assert!(!is_selection_point(&p) && !is_training_point(&p));
        }
        for p in selection_points() {
            assert!(!is_holdout_point(&p) && !is_training_point(&p));
        }
        let a = jittered_lhs(HOLDOUT_SEED, N_HOLDOUT);
        let b = jittered_lhs(HOLDOUT_SEED + 1, N_HOLDOUT);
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
    fn edge_points_leave_out_only_the_given_pair() {
        let e = edge_points((0, 1));
        assert_eq!(e.len(), 14 * 4);
        assert_eq!(pairs_with_all_corners(&e).len(), 14);
        assert!(!pairs_with_all_corners(&e).contains(&(0, 1)));
        assert!(pairs_with_all_corners(&edge_points((2, 5))).contains(&(0, 1)));
    }

    /// The 64 vertices: each once, every coordinate at +-1, in the order
    /// of the binary count with x1 the most significant bit; each in range.
    #[test]
    fn box_vertices_are_every_sign_combination_once_in_binary_order() {
        let v = box_vertices();
        assert_eq!(v.len(), 64);
        assert_eq!(v[0].0, [-1.0; NVAR]);
        assert_eq!(v[63].0, [1.0; NVAR]);
        // 0b100000: x1 high alone; 0b000001: x6 high alone; 0b101001.
        assert_eq!(v[32].0, [1.0, -1.0, -1.0, -1.0, -1.0, -1.0]);
        assert_eq!(v[1].0, [-1.0, -1.0, -1.0, -1.0, -1.0, 1.0]);
        assert_eq!(v[41].0, [1.0, -1.0, 1.0, -1.0, -1.0, 1.0]);
        for (k, p) in v.iter().enumerate() {
            assert!(p.in_range() && p.0.iter().all(|x| x.abs() == 1.0), "vertex {k}");
            for q in &v[k + 1..] {
                assert!(!same_point(p, q), "vertex {k} twice");
            }
        }
        assert_eq!(pairs_with_all_corners(&v).len(), 15, "every pair of variables at all four of its corners");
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
