//! The 28 terms of Eq. (1) of "An Approach for Reducing Leakage Current
//! Variation due to Manufacturing Variability" for n = 6 variables.
//!
//! Order: [1, x1..x6, then x_i*x_j for i <= j row-major: x1x1, x1x2, ...,
//! x1x6, x2x2, ..., x6x6]. This is the paper's Table 2 read row by row:
//! row 0 holds beta_0..beta_6, row i holds beta_ij for j >= i.
use crate::point::NVAR;

/// Coefficients of the full quadratic in 6 variables: 1 + 6 + 21.
pub const NTERMS: usize = 1 + NVAR + NVAR * (NVAR + 1) / 2;

/// First index of the quadratic block (x1x1).
const QUAD0: usize = 1 + NVAR;

/// The regressors of Eq. (1) at `x` (coded units), in the order above.
pub fn terms(x: &[f64; NVAR]) -> [f64; NTERMS] {
    let mut t = [0.0; NTERMS];
    t[0] = 1.0;
    t[1..QUAD0].copy_from_slice(x);
    let mut k = QUAD0;
    for i in 0..NVAR {
        for j in i..NVAR {
            t[k] = x[i] * x[j];
            k += 1;
        }
    }
    t
}

/// Index in [`terms`] of x_i*x_j (0-based variables; i == j is the pure
/// quadratic). The product is symmetric, so the order of `i` and `j` does
/// not matter. Panics if a variable is out of range (a caller bug).
pub fn term_index(i: usize, j: usize) -> usize {
    assert!(
        i < NVAR && j < NVAR,
        "term_index({i}, {j}): variables are 0..{NVAR}"
    );
    let (i, j) = if i <= j { (i, j) } else { (j, i) };
    // Rows 0..i of the upper triangle hold NVAR - r entries each:
    // sum_{r<i} (NVAR - r) = i*(2*NVAR + 1 - i)/2.
    QUAD0 + i * (2 * NVAR + 1 - i) / 2 + (j - i)
}

/// Index in [`terms`] of the linear term x_i (0-based).
pub fn linear_index(i: usize) -> usize {
    assert!(i < NVAR, "linear_index({i}): variables are 0..{NVAR}");
    1 + i
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn there_are_28_terms() {
        assert_eq!(NTERMS, 28);
    }

    #[test]
    fn layout_follows_table_2_row_major() {
        let x = [2.0, 3.0, 5.0, 7.0, 11.0, 13.0];
        let t = terms(&x);
        assert_eq!(t[0], 1.0);
        assert_eq!(&t[1..7], &x);
        // Row x1: x1x1..x1x6.
        assert_eq!(&t[7..13], &[4.0, 6.0, 10.0, 14.0, 22.0, 26.0]);
        // Row x2 starts with x2x2.
        assert_eq!(t[13], 9.0);
        assert_eq!(t[14], 15.0);
        // Last two: x5x6, x6x6.
        assert_eq!(t[26], 143.0);
        assert_eq!(t[27], 169.0);
    }

    #[test]
    fn term_index_matches_terms_for_every_pair() {
        // Distinct primes make every product unique, so a wrong index shows.
        let x = [2.0, 3.0, 5.0, 7.0, 11.0, 13.0];
        let t = terms(&x);
        let mut seen = [false; NTERMS];
        for i in 0..NVAR {
            assert_eq!(t[linear_index(i)], x[i]);
            for j in i..NVAR {
                let k = term_index(i, j);
                assert_eq!(t[k], x[i] * x[j], "term_index({i}, {j}) = {k}");
                assert_eq!(term_index(j, i), k, "symmetric");
                assert!(!seen[k]);
                seen[k] = true;
            }
        }
        assert!(seen[7..].iter().all(|s| *s));
        assert_eq!(term_index(0, 0), 7);
        assert_eq!(term_index(0, 5), 12);
        assert_eq!(term_index(1, 1), 13);
        assert_eq!(term_index(4, 5), 26);
        assert_eq!(term_index(5, 5), 27);
    }

    #[test]
    #[should_panic(expected = "variables are 0..6")]
    fn term_index_rejects_a_seventh_variable() {
        term_index(0, 6);
    }
}
