//! Measured values that a deck prints as `IRS <name> <value>` lines.
//!
//! A deck echoes each .measure result on its own tagged line; a failed
//! .measure leaves the value empty (ngspice prints `IRS name` alone), which is
//! an error here, never a default.
use std::collections::BTreeMap;

pub type Records = BTreeMap<String, f64>;

/// Parse the tagged lines of an ngspice stdout. Returns the records and the
/// names whose value was missing or not a number.
pub fn parse_records(stdout: &str) -> (Records, Vec<String>) {
    let mut recs = Records::new();
    let mut bad = Vec::new();
    for line in stdout.lines() {
        let line = line.trim();
        let Some(rest) = line.strip_prefix("IRS ") else { continue };
        let mut it = rest.split_whitespace();
        let Some(name) = it.next() else { continue };
        match it.next().map(|v| v.parse::<f64>()) {
            Some(Ok(v)) if v.is_finite() && it.next().is_none() => {
                recs.insert(name.to_string(), v);
            }
            _ => bad.push(name.to_string()),
        }
    }
    (recs, bad)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_values_and_flags_failed_measures() {
        let out = "tf = 1\nIRS a.tf 2.85753E-10\nIRS a.q -4.0e-15\n meas failed!\nIRS a.bad\nIRS a.nan nan\n";
        let (r, bad) = parse_records(out);
        assert_eq!(r["a.tf"], 2.85753e-10);
        assert_eq!(r["a.q"], -4.0e-15);
        assert_eq!(bad, vec!["a.bad".to_string(), "a.nan".to_string()]);
    }

    #[test]
    fn trailing_garbage_is_not_a_value() {
        let (r, bad) = parse_records("IRS x 1.0 extra\n");
        assert!(r.is_empty());
        assert_eq!(bad, vec!["x".to_string()]);
    }
}
