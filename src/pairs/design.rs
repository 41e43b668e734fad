//! The one-variable-pair designs of the paper's Tables 4 and 5 ("An
//! Approach for Reducing Leakage Current Variation due to Manufacturing
//! Variability", Section 3.2): each pair of P and N variables on the five
//! levels {-3 sigma, -sigma, 0, sigma, 3 sigma} of its range, a 5 x 5 grid
//! of 25 runs, "the other parameters at their mean values" (here: the
//! nominal point of the six-variable coding, crate::point).
//!
//! Levels. The paper's five levels sit at -1, -1/3, 0, 1/3 and 1 of the
//! half-range (3 sigma = the range's end). The six-variable coding maps
//! each range onto [-1, 1] (crate::point), so the five levels are the coded
//! values -1, -1/3, 0, 1/3, 1 of every variable:
//! - dVth P, dVth N: -100, -33.3, 0, 33.3, 100 mV, nominal 0 (the centre);
//! - W ratio P, N: 0.90, 0.9667, 1.00, 1.0333, 1.10, nominal 1.00 (the centre);
//! - L ratio P, N: 1.00, 1.0333, 1.05, 1.0667, 1.10: the range is the
//!   upper half of the specification's +-10 % (no model bin below
//!   L = 0.15 um, SPEC.md "The L range"), so the nominal L (ratio 1.00,
//!   coded -1) is the grid's lowest level and its corner (-1, -1), not its
//!   centre.
//!
//! Centring. The paper's variables are differences from the nominal, and
//! Eqs. (9) and (10) have no constant (the change is zero at the nominal
//! point). So a pair fit's variables are u = x - x_nominal in coded units:
//! u in [-1, 1] for dVth and W, u in [0, 2] for L (u = 0 is L ratio 1.00).
//! In physical units u is 100 mV (dVth), 0.05 (L ratio) or 0.10 (W ratio)
//! per coded unit (PHYSICAL_PER_CODED). Every other variable stays at its
//! nominal value, so the plane meets the six-variable model at the nominal
//! point, where both are zero.
//!
//! The nominal point is a node of all three grids (the Vth and W centres,
//! the L corner): 3 x 25 - 2 = 73 distinct runs a cell.
//!
//! Check points. On each plane, CHECK_POINTS points drawn uniform over the
//! pair's range from SplitMix64(CHECK_SEED + pair index), each coordinate at
//! least OFF_GRID of a coded unit from every level (a draw nearer a level
//! is drawn again), so no check point is a training node of its own pair.
use crate::doe::SplitMix64;
use crate::point::{Coded, NVAR};

/// The three pairs of Tables 4 and 5, in the paper's order (Vth, L, Tox),
/// W standing in for Tox as in the six-variable model: (name, P variable,
/// N variable) as indices of crate::point's coding.
pub const PAIRS: [(&str, usize, usize); 3] = [("Vth", 0, 1), ("L", 2, 3), ("W", 4, 5)];

/// The five levels, coded: -3 sigma, -sigma, 0, sigma, 3 sigma of the range.
pub const LEVELS: [f64; 5] = [-1.0, -1.0 / 3.0, 0.0, 1.0 / 3.0, 1.0];

/// Physical units per coded unit of u, per pair, with the unit's name:
/// dVth 0.100 V (the specification's +-100 mV), L ratio 0.05 (1.00..1.10),
/// W ratio 0.10 (0.90..1.10).
pub const PHYSICAL_PER_CODED: [(f64, &str); 3] = [
    (crate::point::DVTH_HALF_RANGE_V * 1e3, "mV"),
    (0.5 * (crate::point::L_RATIO_MAX - crate::point::L_RATIO_MIN), "ratio"),
    (0.5 * (crate::point::W_RATIO_MAX - crate::point::W_RATIO_MIN), "ratio"),
];

/// Off-grid check points per pair.
pub const CHECK_POINTS: usize = 6;
/// Seed of the check points (plus the pair's index): fixed, apart from the
/// project's other seeds.
pub const CHECK_SEED: u64 = 0x9a12_c4ec_5eed_0d0e;
/// A check point's coordinate is at least this far (coded) from every level.
pub const OFF_GRID: f64 = 0.05;

/// The pair index of a name ("Vth", "L", "W").
pub fn pair_index(name: &str) -> Option<usize> {
    PAIRS.iter().position(|(n, _, _)| *n == name)
}

/// The point with the pair's variables at coded (xp, xn) and the others at
/// the nominal point.
pub fn plane_point(pair: usize, xp: f64, xn: f64) -> Coded {
    let (_, i, j) = PAIRS[pair];
    let mut x = Coded::NOMINAL.0;
    x[i] = xp;
    x[j] = xn;
    Coded(x)
}

/// u = x - x_nominal of the pair's two variables at `x`.
pub fn centred(pair: usize, x: &Coded) -> [f64; 2] {
    let (_, i, j) = PAIRS[pair];
    [x.0[i] - Coded::NOMINAL.0[i], x.0[j] - Coded::NOMINAL.0[j]]
}

/// Whether `x` lies on the pair's plane (every other variable nominal).
pub fn on_plane(pair: usize, x: &Coded) -> bool {
    let (_, i, j) = PAIRS[pair];
    (0..NVAR).filter(|k| *k != i && *k != j).all(|k| (x.0[k] - Coded::NOMINAL.0[k]).abs() < 1e-12)
}

/// The 25 grid points of a pair, P level major: (name, point), named
/// "<pair>-<p level>-<n level>" with levels 0..4 (e.g. "Vth-2-2" is the
/// nominal point).
pub fn grid_points(pair: usize) -> Vec<(String, Coded)> {
    let name = PAIRS[pair].0;
    let mut v = Vec::with_capacity(25);
    for (a, xp) in LEVELS.iter().enumerate() {
        for (b, xn) in LEVELS.iter().enumerate() {
            v.push((format!("{name}-{a}-{b}"), plane_point(pair, *xp, *xn)));
        }
    }
    v
}

fn near_a_level(v: f64) -> bool {
    LEVELS.iter().any(|l| (v - l).abs() < OFF_GRID)
}

/// The off-grid check points of a pair, named "<pair>-check-<k>".
pub fn check_points(pair: usize) -> Vec<(String, Coded)> {
    let name = PAIRS[pair].0;
    let mut g = SplitMix64::new(CHECK_SEED.wrapping_add(pair as u64));
    let mut draw = || loop {
        let v = -1.0 + 2.0 * g.next_f64();
        if !near_a_level(v) {
            return v;
        }
    };
    (0..CHECK_POINTS)
        .map(|k| {
            let xp = draw();
            let xn = draw();
            (format!("{name}-check-{k}"), plane_point(pair, xp, xn))
        })
        .collect()
}

/// Every grid point of the three pairs, each distinct point once (the
/// nominal point is a node of all three): 73 points.
pub fn all_grid_points() -> Vec<(String, Coded)> {
    let mut v: Vec<(String, Coded)> = Vec::new();
    for p in 0..PAIRS.len() {
        for (n, x) in grid_points(p) {
            if !v.iter().any(|(_, q)| crate::doe::same_point(q, &x)) {
                v.push((n, x));
            }
        }
    }
    v
}

/// Every check point of the three pairs: 18 points.
pub fn all_check_points() -> Vec<(String, Coded)> {
    (0..PAIRS.len()).flat_map(check_points).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::doe::same_point;

    #[test]
    fn seventy_three_runs_a_cell_and_the_nominal_on_every_grid() {
        assert_eq!(all_grid_points().len(), 73);
        for p in 0..3 {
            let g = grid_points(p);
            assert_eq!(g.len(), 25);
            assert_eq!(g.iter().filter(|(_, x)| same_point(x, &Coded::NOMINAL)).count(), 1, "pair {p}");
            assert!(g.iter().all(|(_, x)| on_plane(p, x) && x.in_range()));
        }
        // The L grid's nominal is its corner (-1, -1); the others' their centre.
        assert!(same_point(&plane_point(1, -1.0, -1.0), &Coded::NOMINAL));
        assert!(same_point(&plane_point(0, 0.0, 0.0), &Coded::NOMINAL));
        assert!(same_point(&plane_point(2, 0.0, 0.0), &Coded::NOMINAL));
    }

    #[test]
    fn the_levels_in_physical_units() {
        let l: Vec<f64> = LEVELS.iter().map(|x| plane_point(1, *x, *x).to_physical().l_ratio_p).collect();
        for (a, b) in l.iter().zip([1.0, 1.0 + 0.1 / 3.0, 1.05, 1.05 + 0.05 / 3.0, 1.10]) {
            assert!((a - b).abs() < 1e-12, "{l:?}");
        }
        let v = plane_point(0, 1.0 / 3.0, -1.0).to_physical();
        assert!((v.dvth_p - 0.1 / 3.0).abs() < 1e-15 && (v.dvth_n + 0.1).abs() < 1e-15);
        // u is the difference from the nominal: L's runs 0..2.
        assert_eq!(centred(1, &plane_point(1, -1.0, 1.0)), [0.0, 2.0]);
        assert_eq!(centred(0, &plane_point(0, -1.0, 1.0)), [-1.0, 1.0]);
        assert_eq!(PHYSICAL_PER_CODED[0].0, 100.0);
        assert!((PHYSICAL_PER_CODED[1].0 - 0.05).abs() < 1e-15 && (PHYSICAL_PER_CODED[2].0 - 0.10).abs() < 1e-15);
    }

    #[test]
    fn check_points_are_off_the_grid_fixed_and_on_their_plane() {
        let a = all_check_points();
        assert_eq!(a.len(), 18);
        assert_eq!(a, all_check_points(), "a fixed seed");
        for (p, chunk) in a.chunks(CHECK_POINTS).enumerate() {
            for (n, x) in chunk {
                let (_, i, j) = PAIRS[p];
                assert!(on_plane(p, x) && x.in_range(), "{n}");
                assert!(!near_a_level(x.0[i]) && !near_a_level(x.0[j]), "{n} {:?}", x.0);
                assert!(!crate::doe::is_holdout_point(x));
            }
        }
        // The three planes draw different points.
        assert!(!same_point(&a[0].1, &plane_point(0, a[6].1 .0[2], a[6].1 .0[3])));
    }
}
