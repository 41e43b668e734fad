//! The training designs: unions of the study groups (C21 the 21
//! all-corner points of the D-optimal 3-level design, L48 and L96 maximin
//! Latin hypercubes, D15 the other D-optimal points, F12 the 12 face
//! centres, Z the centre, V16 16 points at the ends of the dVth P x dVth N
//! pair), named by them ("C21+F12+L96+V16"). Each cell takes its own
//! (cells/<cell>.toml, `training_design`), the first of DESIGN_CANDIDATES
//! that meets the per-cell rule (crate::study::choose_design); the latch's
//! constraints take CONSTRAINT_DESIGN.
//!
//! Why these groups (the surrogate study, reports/irsmith.md "Surrogate
//! study", `irsmith study`; no held-out point was used):
//! - Eq. (1) cannot follow every response exactly over the +-100 mV range:
//!   the delays at the slowest input slew swing through zero, where the
//!   2 ps floor rules, and a full cubic fits them ten times closer than the
//!   quadratic. So the least-squares quadratic trades its error between the
//!   interior of the box and its ends, and the design decides where.
//! - The hypercube (one point per stratum of every variable, spread by the
//!   maximin distance) covers the interior evenly, as the held-out and
//!   selection sets do; the face centres pin each variable's ends.
//! - The first choice for every cell, face centres and hypercube alone (108
//!   runs), was the best on the selection set (worst 0.49 of the limit);
//!   run through the gates it passed the held-out set but missed the
//!   dVth-pair corners (nand3_1 B and C cell_fall up to 1.29 times the
//!   limit). A separate set of dVth-pair end points (DVTH_ENDS_TEST_SEED,
//!   not the gate's points) was then drawn, and the design chosen again on
//!   the worst over the selection set, the 56 edge points and those end
//!   points: C21+F12+L96+V16 (DEFAULT_DESIGN, 145 runs), every set within
//!   0.90 of the limit. The per-cell rule judges the same three sets.
//! Every point of a design is distinct.
use super::dopt::d_optimal_design;
use super::splitmix::SplitMix64;
use crate::point::{Coded, NVAR};

/// Latin hypercube size of the training design.
pub const N_LHS: usize = 96;
/// Seed of the training hypercube's permutations.
pub const LHS_SEED: u64 = 0x9001_c0de_5eed_0004;
/// Hypercubes drawn; the one with the largest smallest distance is kept.
pub const LHS_TRIES: usize = 3000;
/// The spine's 48-point hypercube (a study group now): its size and seed.
pub const N_LHS48: usize = 48;
pub const LHS48_SEED: u64 = 0x1a75_0c0b_e5ee_d003;

/// The D-optimal points with every variable at a corner level.
pub fn corner_points() -> Vec<Coded> {
    d_optimal_design().into_iter().filter(|p| p.0.iter().all(|v| v.abs() == 1.0)).collect()
}

/// The 12 face centres: one variable at -1 or +1, the others at 0, in
/// variable order, - before +.
pub fn face_centres() -> Vec<Coded> {
    let mut v = Vec::new();
    for d in 0..NVAR {
        for s in [-1.0, 1.0] {
            let mut c = [0.0; NVAR];
            c[d] = s;
            v.push(Coded(c));
        }
    }
    v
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

/// Seed and size of the draws of the dVth-pair end points in training.
pub const DVTH_ENDS_SEED: u64 = 0x0e4d_5eed_0000_0005;
pub const DVTH_ENDS_DRAWS: usize = 4;
/// The same, for the study's separate test set of such points.
pub const DVTH_ENDS_TEST_SEED: u64 = 0x0e4d_5eed_7e57_0006;

/// Points at the four ends of the dVth P x dVth N pair (x1, x2 = +-1), the
/// other four variables taken from a Latin hypercube of `draws` points
/// from `seed` (one draw for each of the four ends in turn): 4 x `draws`
/// points.
pub fn dvth_pair_ends(seed: u64, draws: usize) -> Vec<Coded> {
    let others = super::points::jittered_lhs(seed, draws);
    let mut v = Vec::new();
    for o in &others {
        for s1 in [-1.0, 1.0] {
            for s2 in [-1.0, 1.0] {
                let mut c = o.0;
                c[0] = s1;
                c[1] = s2;
                v.push(Coded(c));
            }
        }
    }
    v
}

/// The training design: the all-corner D-optimal points, the face centres,
/// the hypercube and the dVth-pair end points.
pub fn training_design() -> Vec<Coded> {
    design(DEFAULT_DESIGN).expect("a design of known groups")
}

/// The training design of a cell whose description names none (the
/// `training_design` key of cells/<cell>.toml): the design every cell took
/// before the designs were chosen per cell, and the largest of the per-cell
/// study's list but one.
pub const DEFAULT_DESIGN: &str = "C21+F12+L96+V16";

/// The training designs the per-cell study compares (`irsmith study
/// --designs`), in order of runs; each a union of study groups. A cell's
/// design is the first of them that meets the rule of crate::study (its
/// worst per class within 0.8 of the held-out limit on the selection set,
/// the edge points and the dVth-pair end points), chosen before the
/// held-out set is run for it. Each has at least 33 points: with the
/// nominal run, more than Eq. (1)'s 28 terms.
pub const DESIGN_CANDIDATES: [&str; 9] = ["C21+F12", "C21+F12+V16", "C21+L48", "C21+F12+L48", "C21+F12+L48+V16", "L96+V16", "C21+F12+L96", "C21+F12+L96+V16", "C21+L48+D15+F12+Z+L96+V16"];

/// A training design's points, named by their group and their index in it
/// ("C21-00", "L96-17"): the study groups of `name`, joined by '+', in the
/// order named. An unknown group, a group named twice, or two groups that
/// share a point is an error naming the design.
pub fn design_points(name: &str) -> Result<Vec<(String, Coded)>, String> {
    let groups = study_groups();
    let mut out: Vec<(String, Coded)> = Vec::new();
    let mut seen: Vec<&str> = Vec::new();
    for g in name.split('+') {
        let g = g.trim();
        let (gname, pts) = groups.iter().find(|(n, _)| *n == g).ok_or_else(|| {
            format!("training design '{name}': unknown group '{g}' (known: {})", groups.iter().map(|(n, _)| *n).collect::<Vec<_>>().join(", "))
        })?;
        if seen.contains(gname) {
            return Err(format!("training design '{name}': group {g} named twice"));
        }
        seen.push(gname);
        for (k, p) in pts.iter().enumerate() {
            if let Some((other, _)) = out.iter().find(|(_, q)| super::same_point(q, p)) {
                return Err(format!("training design '{name}': {g}-{k:02} is the point of {other}"));
            }
            out.push((format!("{g}-{k:02}"), *p));
        }
    }
    Ok(out)
}

/// The points of a named design, unnamed.
pub fn design(name: &str) -> Result<Vec<Coded>, String> {
    design_points(name).map(|v| v.into_iter().map(|(_, p)| p).collect())
}

/// The designs the latch constraints' fit may take (`irsmith study
/// --constraints`), each a union of study groups, in order of runs. A
/// constraint point costs a search of every table entry, about 20 CPU-s
/// (the search of issue 12; about 85 CPU-s before it, when only the first
/// two were candidates), so the hypercube designs are candidates too.
pub const CONSTRAINT_CANDIDATES: [&str; 4] = ["C21+F12", "C21+F12+V16", "C21+F12+L48+V16", "C21+F12+L96+V16"];

/// The design the latch constraints are fitted on. The rule is the
/// smallest of CONSTRAINT_CANDIDATES whose fit is within 0.8 of the delay
/// limit in every group on the selection set, else the largest (`irsmith
/// study --constraints`, reports/irsmith.md, "Latch constraints at every
/// design point"). None met it on the run of 2026-12-19 with the search of
/// issue 12 (setup_falling 2.33, 2.28, 1.96 and 1.57 of the limit in the
/// list's order, hold_falling 1.13, 1.16, 1.01 and 0.85, min_pulse_width
/// at most 0.11): the largest is taken.
pub const CONSTRAINT_DESIGN: &str = "C21+F12+L96+V16";

pub fn constraint_training_design() -> Vec<Coded> {
    design(CONSTRAINT_DESIGN).expect("a design of known groups")
}

/// The groups of candidate points the surrogate study assembles training
/// designs from (`irsmith characterise --set pool`, `irsmith study`), in
/// order: C21 the all-corner D-optimal points, L48 the spine's hypercube,
/// D15 the other D-optimal points, F12 the face centres, Z the centre, L96
/// the training hypercube. No gate reads them.
pub fn study_groups() -> &'static [(&'static str, Vec<Coded>)] {
    // Computed once: each hypercube is the best of LHS_TRIES draws.
    static GROUPS: std::sync::OnceLock<Vec<(&'static str, Vec<Coded>)>> = std::sync::OnceLock::new();
    GROUPS.get_or_init(|| vec![
        ("C21", corner_points()),
        ("L48", maximin_lhs(N_LHS48, LHS48_SEED, LHS_TRIES)),
        ("D15", d_optimal_design().into_iter().filter(|p| p.0.iter().any(|x| x.abs() != 1.0)).collect()),
        ("F12", face_centres()),
        ("Z", vec![Coded([0.0; NVAR])]),
        ("L96", maximin_lhs(N_LHS, LHS_SEED, LHS_TRIES)),
        ("V16", dvth_pair_ends(DVTH_ENDS_SEED, DVTH_ENDS_DRAWS)),
    ])
}

/// Every point of the study groups, in group order.
pub fn candidate_pool() -> Vec<Coded> {
    study_groups().iter().flat_map(|(_, p)| p.iter().copied()).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::doe::holdout_points;

    #[test]
    fn training_design_is_distinct_in_range_and_full_rank() {
        let a = training_design();
        assert_eq!(a.len(), 21 + 12 + N_LHS + 4 * DVTH_ENDS_DRAWS);
        assert_eq!(a[..21], corner_points()[..]);
        assert_eq!(&a[21..33], &face_centres()[..]);
        // Fixed: the first and last hypercube points and the first dVth-pair
        // end point are those the run of 2026-12-17 simulated
        // (results/train.json), bit for bit. Another seed, number of tries,
        // draw order or stratum level moves them.
        assert_eq!(a[33].0, [-0.9368421052631579, 0.7263157894736841, 0.7473684210526315, 0.24210526315789466, 0.6631578947368421, -0.8105263157894737]);
        assert_eq!(a[128].0, [0.26315789473684215, 0.24210526315789466, -0.5368421052631579, 0.5789473684210527, -0.010526315789473646, 0.4947368421052631]);
        assert_eq!(a[129].0, [-1.0, -1.0, -0.24131626759264846, -0.9118760055066121, 0.5900313464370002, -0.14097999812191198]);
        // The kept hypercube's smallest squared distance, as that run's.
        let h = &a[33..129];
        let mut dmin = f64::INFINITY;
        for i in 0..h.len() {
            for j in (i + 1)..h.len() {
                dmin = dmin.min((0..NVAR).map(|k| (h[i].0[k] - h[j].0[k]).powi(2)).sum::<f64>());
            }
        }
        assert!((dmin - 0.3793905817174514).abs() < 1e-12, "{dmin}");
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
    fn face_centres_have_one_variable_at_an_end() {
        let f = face_centres();
        assert_eq!(f.len(), 12);
        assert_eq!(f[0].0, [-1.0, 0.0, 0.0, 0.0, 0.0, 0.0]);
        assert_eq!(f[11].0, [0.0, 0.0, 0.0, 0.0, 0.0, 1.0]);
        assert!(f.iter().all(|p| p.0.iter().filter(|v| v.abs() == 1.0).count() == 1 && p.0.iter().filter(|v| **v == 0.0).count() == 5));
    }

    #[test]
    fn study_groups_hold_the_training_design() {
        let g = study_groups();
        let names: Vec<&str> = g.iter().map(|(n, _)| *n).collect();
        assert_eq!(names, ["C21", "L48", "D15", "F12", "Z", "L96", "V16"]);
        let sizes: Vec<usize> = g.iter().map(|(_, p)| p.len()).collect();
        assert_eq!(sizes, [21, 48, 15, 12, 1, 96, 16]);
        let mut t = g[0].1.clone();
        for k in [3, 5, 6] {
            t.extend(g[k].1.clone());
        }
        assert_eq!(t, training_design());
        assert_eq!(candidate_pool().len(), 209);
        // The spine's hypercube, as its run of 2026-12-17 simulated it
        // (then results/train.json, train-21 and train-68).
        assert_eq!(g[1].1[0].0, [0.9148936170212766, 0.48936170212765967, -0.7446808510638299, -0.4042553191489362, 0.10638297872340434, 0.4042553191489361]);
        assert_eq!(g[1].1[47].0, [-0.23404255319148934, -1.0, 0.06382978723404256, 1.0000000000000002, 0.23404255319148945, -0.36170212765957444]);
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

    /// Designs by name: points named by group and index in the order
    /// named; an unknown group, a group named twice or a malformed name is
    /// an error naming the design; every candidate of the per-cell study
    /// has distinct points, more than Eq. (1)'s terms with the nominal run,
    /// grows with the list's order, and the default is today's design.
    #[test]
    fn designs_by_name() {
        let d = design_points("C21+F12").unwrap();
        assert_eq!(d.len(), 33);
        assert_eq!(d[0].0, "C21-00");
        assert_eq!(d[21].0, "F12-00");
        assert_eq!(d[32].0, "F12-11");
        assert_eq!(d[21].1, face_centres()[0]);
        let r = design_points("F12+C21").unwrap();
        assert_eq!(r[0].0, "F12-00", "the order named");
        for bad in ["C21+X9", "C21+C21", "", "C21+", "c21"] {
            let e = design_points(bad).unwrap_err();
            assert!(e.contains(&format!("'{bad}'")), "{bad}: {e}");
        }
        assert_eq!(design(DEFAULT_DESIGN).unwrap(), training_design());
        let mut last = 0;
        for name in DESIGN_CANDIDATES {
            let p = design(name).unwrap();
            assert!(p.len() + 1 > crate::fit::NTERMS, "{name}");
            assert!(p.len() >= last, "{name}: the list is in order of runs");
            last = p.len();
            let (_, cond) = crate::doe::design_stats(&p);
            assert!(cond.is_finite(), "{name}: rank");
        }
        assert!(DESIGN_CANDIDATES.contains(&DEFAULT_DESIGN));
        assert!(CONSTRAINT_CANDIDATES.contains(&CONSTRAINT_DESIGN));
        assert_eq!(design_points("C21+F12+V16").unwrap().len(), 49);
    }
}
