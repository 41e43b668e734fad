//! Comparing predicted or written values with a reference, under the
//! specification's limits "X % or Y, whichever is larger", and the worst,
//! median and histogram figures reported beside each verdict.
use std::fmt::Write;

/// A limit of the form "rel of the reference or abs, whichever is larger".
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limit {
    pub rel: f64,
    pub abs: f64,
}

impl Limit {
    /// The error allowed at a reference value.
    pub fn allowed(&self, reference: f64) -> f64 {
        (self.rel * reference.abs()).max(self.abs)
    }
}

/// One compared value.
#[derive(Clone, Debug, PartialEq)]
pub struct Item {
    pub label: String,
    pub value: f64,
    pub reference: f64,
}

impl Item {
    pub fn new(label: impl Into<String>, value: f64, reference: f64) -> Item {
        Item { label: label.into(), value, reference }
    }
    pub fn error(&self) -> f64 {
        (self.value - self.reference).abs()
    }
}

/// The outcome over a set of items: every item within its allowed error.
#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub count: usize,
    /// The item with the largest error / allowed ratio.
    pub worst_label: String,
    pub worst_error: f64,
    pub worst_allowed: f64,
    pub worst_ratio: f64,
    /// Largest relative error |v - r| / |r| (for reports).
    pub worst_rel: f64,
    pub failures: Vec<String>,
}

impl Verdict {
    pub fn pass(&self) -> bool {
        self.failures.is_empty()
    }
}

/// Judge every item. An empty set or a non-finite value cannot be judged and
/// is an error, never a pass.
pub fn judge(items: &[Item], limit: Limit) -> Result<Verdict, String> {
    if items.is_empty() {
        return Err("nothing to compare".into());
    }
    let mut v = Verdict { count: items.len(), worst_label: String::new(), worst_error: 0.0, worst_allowed: 0.0, worst_ratio: -1.0, worst_rel: 0.0, failures: Vec::new() };
    for it in items {
        if !it.value.is_finite() || !it.reference.is_finite() {
            return Err(format!("{}: value {} or reference {} is not finite", it.label, it.value, it.reference));
        }
        let e = it.error();
        let a = limit.allowed(it.reference);
        // An exact limit (allowed 0): a match is ratio 0, any error infinite.
        let ratio = if a > 0.0 { e / a } else if e == 0.0 { 0.0 } else { f64::INFINITY };
        if ratio > v.worst_ratio {
            v.worst_ratio = ratio;
            v.worst_label = it.label.clone();
            v.worst_error = e;
            v.worst_allowed = a;
        }
        if it.reference != 0.0 {
            v.worst_rel = v.worst_rel.max(e / it.reference.abs());
        } else if e > 0.0 {
            v.worst_rel = f64::INFINITY;
        }
        if e > a {
            v.failures.push(format!("{}: {:.6e} vs reference {:.6e}, error {:.3e} > allowed {:.3e}", it.label, it.value, it.reference, e, a));
        }
    }
    Ok(v)
}

/// Median (mean of the two middle values for an even count). Empty or
/// non-finite input is an error.
pub fn median(values: &[f64]) -> Result<f64, String> {
    if values.is_empty() {
        return Err("median of nothing".into());
    }
    if let Some(x) = values.iter().find(|x| x.is_nan()) {
        return Err(format!("median over a NaN ({x})"));
    }
    let mut v = values.to_vec();
    v.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let n = v.len();
    Ok(if n % 2 == 1 { v[n / 2] } else { 0.5 * (v[n / 2 - 1] + v[n / 2]) })
}

/// Relative error |v - r| / |r|; infinite when r is 0 and v is not.
pub fn rel_error(value: f64, reference: f64) -> f64 {
    let e = (value - reference).abs();
    if reference == 0.0 {
        if e == 0.0 {
            0.0
        } else {
            f64::INFINITY
        }
    } else {
        e / reference.abs()
    }
}

/// A text histogram of error / allowed ratios: how close to the limit the
/// values sit (1.0 is the limit).
pub fn histogram(title: &str, ratios: &[f64]) -> String {
    let edges = [0.05, 0.1, 0.2, 0.5, 1.0];
    let mut counts = [0usize; 6];
    for r in ratios {
        let k = edges.iter().position(|e| r <= e).unwrap_or(edges.len());
        counts[k] += 1;
    }
    let total = ratios.len().max(1);
    let mut s = String::new();
    let _ = writeln!(s, "{title} ({} values; error / allowed)", ratios.len());
    let labels = ["<= 0.05", "<= 0.10", "<= 0.20", "<= 0.50", "<= 1.00", ">  1.00 (miss)"];
    for (k, l) in labels.iter().enumerate() {
        let bar = "#".repeat((counts[k] * 50).div_ceil(total));
        let _ = writeln!(s, "  {l:<15} {:>6}  {bar}", counts[k]);
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;

    const DELAY: Limit = Limit { rel: 0.05, abs: 2e-12 };

    #[test]
    fn allowed_is_the_larger_of_the_two() {
        assert!((DELAY.allowed(100e-12) - 5e-12).abs() < 1e-24);
        assert_eq!(DELAY.allowed(10e-12), 2e-12);
        assert!((DELAY.allowed(-100e-12) - 5e-12).abs() < 1e-24);
        // Just either side of the crossover (40 ps): the larger term wins.
        assert_eq!(DELAY.allowed(39e-12), 2e-12);
        assert!(DELAY.allowed(41e-12) > 2e-12);
    }

    #[test]
    fn just_inside_and_just_past_each_side_and_kind() {
        // Relative term (large reference), above and below.
        for sign in [1.0, -1.0] {
            let r = 100e-12;
            assert!(judge(&[Item::new("a", r + sign * 4.99e-12, r)], DELAY).unwrap().pass());
            assert!(!judge(&[Item::new("a", r + sign * 5.01e-12, r)], DELAY).unwrap().pass());
            // Absolute term (small reference), above and below.
            let r = 10e-12;
            assert!(judge(&[Item::new("b", r + sign * 1.99e-12, r)], DELAY).unwrap().pass());
            assert!(!judge(&[Item::new("b", r + sign * 2.01e-12, r)], DELAY).unwrap().pass());
        }
    }

    #[test]
    fn one_item_failing_among_many_fails_the_set() {
        for (bad, allowed) in [(5.01e-12, 100e-12), (-5.01e-12, 100e-12), (2.01e-12, 10e-12), (-2.01e-12, 10e-12)] {
            let mut items: Vec<Item> = (0..20).map(|k| Item::new(format!("p{k}"), 100e-12 + 1e-12, 100e-12)).collect();
            items.insert(7, Item::new("bad", allowed + bad, allowed));
            let v = judge(&items, DELAY).unwrap();
            assert!(!v.pass());
            assert_eq!(v.failures.len(), 1);
            assert_eq!(v.worst_label, "bad");
        }
    }

    #[test]
    fn worst_is_the_largest_in_either_order() {
        let a = Item::new("small", 101e-12, 100e-12);
        let b = Item::new("large", 104e-12, 100e-12);
        for items in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let v = judge(&items, DELAY).unwrap();
            assert_eq!(v.worst_label, "large");
            assert!((v.worst_error - 4e-12).abs() < 1e-18);
        }
    }

    #[test]
    fn empty_or_non_finite_cannot_be_judged() {
        assert!(judge(&[], DELAY).is_err());
        assert!(judge(&[Item::new("n", f64::NAN, 1.0)], DELAY).is_err());
        assert!(judge(&[Item::new("i", 1.0, f64::INFINITY)], DELAY).is_err());
        assert!(median(&[]).is_err());
        assert!(median(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn median_in_both_orders() {
        assert_eq!(median(&[0.1, 0.3, 0.2]).unwrap(), 0.2);
        assert_eq!(median(&[0.3, 0.2, 0.1]).unwrap(), 0.2);
        assert_eq!(median(&[0.4, 0.1, 0.3, 0.2]).unwrap(), 0.25);
        assert_eq!(median(&[0.1, 0.2, 0.3, 0.4]).unwrap(), 0.25);
        // Not the min or the max.
        assert_ne!(median(&[0.9, 0.1, 0.5]).unwrap(), 0.9);
        assert_ne!(median(&[0.9, 0.1, 0.5]).unwrap(), 0.1);
    }

    #[test]
    fn exact_limit_judges_a_match_and_a_mismatch() {
        let exact = Limit { rel: 0.0, abs: 0.0 };
        let v = judge(&[Item::new("sense", -1.0, -1.0)], exact).unwrap();
        assert!(v.pass());
        assert_eq!(v.worst_label, "sense");
        let v = judge(&[Item::new("ok", -1.0, -1.0), Item::new("wrong", 1.0, -1.0)], exact).unwrap();
        assert!(!v.pass());
        assert_eq!(v.worst_label, "wrong");
    }

    #[test]
    fn rel_error_of_zero_reference() {
        assert_eq!(rel_error(0.0, 0.0), 0.0);
        assert!(rel_error(1e-3, 0.0).is_infinite());
        assert_eq!(rel_error(1.1, 1.0), 0.10000000000000009);
    }

    #[test]
    fn histogram_counts_misses() {
        let h = histogram("t", &[0.01, 0.3, 1.2, 0.99]);
        assert!(h.contains(">  1.00 (miss)       1"), "{h}");
        assert!(h.contains("<= 1.00              1"), "{h}");
    }
}
