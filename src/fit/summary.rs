//! Min / median / max over a class of values (e.g. adjusted R^2 over all
//! table points of one arc class).
use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Summary {
    pub min: f64,
    /// Middle value; for an even count the mean of the two middle values.
    pub median: f64,
    pub max: f64,
    pub count: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub enum SummaryError {
    /// No values: there is no min, median or max to report.
    Empty,
    /// A NaN or infinite value, which has no place in an order.
    NonFinite { index: usize, value: f64 },
}

impl fmt::Display for SummaryError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SummaryError::Empty => write!(f, "summary of an empty class"),
            SummaryError::NonFinite { index, value } => {
                write!(f, "summary: value {index} is {value}")
            }
        }
    }
}

impl std::error::Error for SummaryError {}

/// Summarise `values`; empty or non-finite input is an error, never a zero.
pub fn class_summary(values: &[f64]) -> Result<Summary, SummaryError> {
    if values.is_empty() {
        return Err(SummaryError::Empty);
    }
    if let Some(index) = values.iter().position(|v| !v.is_finite()) {
        return Err(SummaryError::NonFinite {
            index,
            value: values[index],
        });
    }
    let mut s = values.to_vec();
    s.sort_by(f64::total_cmp);
    let n = s.len();
    let median = if n % 2 == 1 {
        s[n / 2]
    } else {
        0.5 * (s[n / 2 - 1] + s[n / 2])
    };
    Ok(Summary {
        min: s[0],
        median,
        max: s[n - 1],
        count: n,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn even_count_in_both_orders() {
        let a = [3.0, -1.0, 10.0, 2.0];
        let mut b = a;
        b.reverse();
        for v in [&a[..], &b[..]] {
            let s = class_summary(v).unwrap();
            assert_eq!(s.min, -1.0);
            assert_eq!(s.max, 10.0);
            // Middle two of [-1, 2, 3, 10] are 2 and 3.
            assert_eq!(s.median, 2.5);
            assert_eq!(s.count, 4);
        }
    }

    #[test]
    fn odd_count_in_both_orders() {
        for v in [
            [0.9, 0.2, 0.5],
            [0.5, 0.2, 0.9],
            [0.2, 0.5, 0.9],
            [0.9, 0.5, 0.2],
        ] {
            let s = class_summary(&v).unwrap();
            assert_eq!((s.min, s.median, s.max, s.count), (0.2, 0.5, 0.9, 3));
        }
    }

    #[test]
    fn single_value() {
        let s = class_summary(&[-4.0]).unwrap();
        assert_eq!((s.min, s.median, s.max, s.count), (-4.0, -4.0, -4.0, 1));
    }

    #[test]
    fn empty_and_non_finite_are_errors() {
        assert_eq!(class_summary(&[]), Err(SummaryError::Empty));
        match class_summary(&[1.0, f64::NAN, 2.0]) {
            Err(SummaryError::NonFinite { index: 1, .. }) => {}
            r => panic!("{r:?}"),
        }
        assert!(matches!(
            class_summary(&[1.0, f64::NEG_INFINITY]),
            Err(SummaryError::NonFinite { index: 1, .. })
        ));
    }
}
