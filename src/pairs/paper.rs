//! The paper's own pair fits of a CMOS inverter, Tables 4 and 5 of "An
//! Approach for Reducing Leakage Current Variation due to Manufacturing
//! Variability" (Section 3.2), as printed: beta_0 (its fits carry a
//! constant), beta_1, beta_2, beta_11, beta_22, beta_12 for the pairs Vth,
//! L and Tox. Delay in seconds, leakage as ln(I/I0); its process (the
//! paper's Section 3.1, "Experimental Setup", Table 1), its circuit (a
//! two-stage inverter delay) and its variables' units (its variation
//! ranges, Table 1) differ from ours, so they stand beside ours for sign
//! and proportion only.
//!
//! Its signs say that its Vth P is the signed PMOS threshold: its delay
//! falls (beta_1 < 0) and its leakage rises (beta_1 > 0) as Vth P grows,
//! which a less negative threshold does. Ours is the shift of |Vth P|
//! (crate::point), so for a sign comparison its Vth beta_1 and beta_12 are
//! taken with their signs flipped (`in_our_signs`). W stands in for Tox:
//! a wider device and a thinner oxide both raise the drive, so no sign is
//! compared on that column.

/// [beta_0, beta_1, beta_2, beta_11, beta_22, beta_12] per pair (Vth, L, Tox).
pub const TABLE_4_DELAY: [[f64; 6]; 3] = [
    [-6.42e-15, -1.86e-11, 1.63e-11, 3.01e-11, 2.35e-11, -2.97e-11],
    [-5.27e-11, 2.20e-11, 4.04e-11, -9.73e-12, -2.53e-11, 2.54e-11],
    [-2.98e-12, -3.29e-12, -1.68e-12, 2.87e-12, 2.43e-12, 2.65e-12],
];
pub const TABLE_5_LEAKAGE: [[f64; 6]; 3] = [
    [2.26e-01, 1.14e+01, -9.43e+00, 3.21e+01, 2.66e+01, 4.37e+01],
    [1.42e-01, -1.88e+01, -1.34e+01, 1.14e+02, 8.34e+01, -9.11e+01],
    [-6.36e-06, -1.60e+00, -2.29e+00, 9.17e-01, 6.33e+00, -3.64e+00],
];
/// The pair names of the paper's tables, in order.
pub const PAPER_PAIRS: [&str; 3] = ["Vth", "L", "Tox"];

/// The paper's beta_1 .. beta_12 of a pair in our sign convention, or None
/// where no sign is compared (Tox, which W stands in for).
pub fn in_our_signs(table: &[[f64; 6]; 3], pair: usize) -> Option<[f64; 5]> {
    let b = &table[pair];
    match pair {
        0 => Some([-b[1], b[2], b[3], b[4], -b[5]]),
        1 => Some([b[1], b[2], b[3], b[4], b[5]]),
        _ => None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_vth_signs_flip_on_the_p_terms_only() {
        let v = in_our_signs(&TABLE_4_DELAY, 0).unwrap();
        assert_eq!(v, [1.86e-11, 1.63e-11, 3.01e-11, 2.35e-11, 2.97e-11]);
        // Slower with either threshold's magnitude, as ours.
        assert!(v[0] > 0.0 && v[1] > 0.0);
        let l = in_our_signs(&TABLE_5_LEAKAGE, 0).unwrap();
        assert!(l[0] < 0.0 && l[1] < 0.0, "leakage falls with either |Vth|");
        assert!(in_our_signs(&TABLE_4_DELAY, 2).is_none());
    }
}
