//! The six variables of the specification, item 3, in coded units [-1, 1].
//!
//! Order follows Eq. (4) of "An Approach for Reducing Leakage Current
//! Variation due to Manufacturing Variability": x1 = dVth P, x2 = dVth N,
//! x3 = L ratio P, x4 = L ratio N, x5 = W ratio P, x6 = W ratio N (W stands in
//! for Tox, as the paper allows).
use serde::{Deserialize, Serialize};

pub const NVAR: usize = 6;
pub const VAR_NAMES: [&str; NVAR] = ["dVthP", "dVthN", "LrP", "LrN", "WrP", "WrN"];

/// dVth half-range: the specification's "Vth up to +-100 mV".
pub const DVTH_HALF_RANGE_V: f64 = 0.100;
/// L ratio spans 1.00..1.10: the kit has no model bin below L = 0.15 um, so
/// the specification's +-10 % is taken on the upper side only (SPEC.md).
pub const L_RATIO_MIN: f64 = 1.00;
pub const L_RATIO_MAX: f64 = 1.10;
/// W ratio spans 0.90..1.10 ("W on the same range").
pub const W_RATIO_MIN: f64 = 0.90;
pub const W_RATIO_MAX: f64 = 1.10;

/// A design point in coded units.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Coded(pub [f64; NVAR]);

/// The same point in physical units.
#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct Physical {
    /// Requested shift of |Vth| of every PMOS, volts (positive = slower).
    pub dvth_p: f64,
    /// Requested shift of Vth of every NMOS, volts (positive = slower).
    pub dvth_n: f64,
    pub l_ratio_p: f64,
    pub l_ratio_n: f64,
    pub w_ratio_p: f64,
    pub w_ratio_n: f64,
}

fn lin(x: f64, lo: f64, hi: f64) -> f64 {
    0.5 * (lo + hi) + 0.5 * (hi - lo) * x
}

impl Coded {
    pub const NOMINAL: Coded = Coded([0.0, 0.0, -1.0, -1.0, 0.0, 0.0]);

    pub fn to_physical(&self) -> Physical {
        let x = &self.0;
        Physical {
            dvth_p: DVTH_HALF_RANGE_V * x[0],
            dvth_n: DVTH_HALF_RANGE_V * x[1],
            l_ratio_p: lin(x[2], L_RATIO_MIN, L_RATIO_MAX),
            l_ratio_n: lin(x[3], L_RATIO_MIN, L_RATIO_MAX),
            w_ratio_p: lin(x[4], W_RATIO_MIN, W_RATIO_MAX),
            w_ratio_n: lin(x[5], W_RATIO_MIN, W_RATIO_MAX),
        }
    }

    pub fn in_range(&self) -> bool {
        self.0.iter().all(|v| v.is_finite() && (-1.0 - 1e-12..=1.0 + 1e-12).contains(v))
    }
}

impl Physical {
    pub fn to_coded(&self) -> Coded {
        let inv = |v: f64, lo: f64, hi: f64| (v - 0.5 * (lo + hi)) / (0.5 * (hi - lo));
        Coded([
            self.dvth_p / DVTH_HALF_RANGE_V,
            self.dvth_n / DVTH_HALF_RANGE_V,
            inv(self.l_ratio_p, L_RATIO_MIN, L_RATIO_MAX),
            inv(self.l_ratio_n, L_RATIO_MIN, L_RATIO_MAX),
            inv(self.w_ratio_p, W_RATIO_MIN, W_RATIO_MAX),
            inv(self.w_ratio_n, W_RATIO_MIN, W_RATIO_MAX),
        ])
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn nominal_is_the_kit_geometry() {
        let p = Coded::NOMINAL.to_physical();
        assert_eq!(p.dvth_p, 0.0);
        assert_eq!(p.l_ratio_p, 1.0);
        assert_eq!(p.l_ratio_n, 1.0);
        assert_eq!(p.w_ratio_p, 1.0);
    }

    #[test]
    fn coded_physical_round_trip() {
        let c = Coded([0.3, -0.7, 0.1, 0.9, -1.0, 0.5]);
        let back = c.to_physical().to_coded();
        for i in 0..NVAR {
            assert!((c.0[i] - back.0[i]).abs() < 1e-12);
        }
    }
}
