//! The units the reports print their figures in: the one place where an SI
//! value is scaled for print. Every report that prints an energy prints it
//! in fJ through ENERGY (a time in ps through TIME, a current in pA through
//! CURRENT, a capacitance in fF through CAPACITANCE), each figure beside
//! the unit's label or under a heading that names it, so that the scale a
//! report uses and the label it prints are decided here once and together.
//!
//! This is the writing side only. The gates read what a report prints back
//! against the figure's source (crate::readback) with a table of SI
//! prefixes of their own, never with these scales: a wrong scale here (pJ
//! values under the label fJ, 1000 times too small) shows there as a value
//! outside the digits it is printed to.
use crate::validate::compare::Limit;

/// A unit a report prints in: its label and how many of it make one SI
/// unit of the quantity (J, s, A, F).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PrintUnit {
    pub label: &'static str,
    per_si: f64,
}

pub const TIME: PrintUnit = PrintUnit { label: "ps", per_si: 1e12 };
pub const ENERGY: PrintUnit = PrintUnit { label: "fJ", per_si: 1e15 };
pub const CURRENT: PrintUnit = PrintUnit { label: "pA", per_si: 1e12 };
pub const CAPACITANCE: PrintUnit = PrintUnit { label: "fF", per_si: 1e15 };

impl PrintUnit {
    /// The SI value `si` in this unit.
    pub fn of(self, si: f64) -> f64 {
        si * self.per_si
    }

    /// `si` in this unit with `decimals` decimals and the label: "1.234 fJ".
    pub fn fixed(self, si: f64, decimals: usize) -> String {
        format!("{:.*} {}", decimals, self.of(si), self.label)
    }

    /// The unit the reports print values of SI base unit `base` in: ps,
    /// fJ, pA, fF (the scale of the specification's limits: 2 ps, 1 fJ,
    /// 1 pA).
    pub fn for_base(base: &str) -> Option<PrintUnit> {
        match base {
            "s" => Some(TIME),
            "J" => Some(ENERGY),
            "A" => Some(CURRENT),
            "F" => Some(CAPACITANCE),
            _ => None,
        }
    }
}

/// A number as a person reads it: up to four decimals, trailing zeros
/// dropped (1.5, 0.01, 5).
pub fn trimmed(v: f64) -> String {
    let s = format!("{v:.4}");
    let s = s.trim_end_matches('0').trim_end_matches('.');
    if s.is_empty() || s == "-" || s == "-0" {
        "0".into()
    } else {
        s.to_string()
    }
}

/// A limit's two terms as the reports name them: "5 % or 1 fJ"; a limit
/// with no absolute term is its percentage alone ("5 %").
pub fn limit_terms(limit: Limit, unit: PrintUnit) -> String {
    let pct = format!("{} %", trimmed(limit.rel * 100.0));
    if limit.abs == 0.0 {
        pct
    } else {
        format!("{pct} or {} {}", trimmed(unit.of(limit.abs)), unit.label)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::limits::{DELAY_LIMIT, ENERGY_LIMIT, LEAKAGE_LIMIT, PIN_CAP_LIMIT};

    /// Each unit prints an SI value as its label says, read with the SI
    /// prefixes of the reading side (crate::readback), which are a table
    /// of their own.
    #[test]
    fn each_unit_prints_what_its_label_says() {
        for (u, si) in [(TIME, 12.5e-12), (ENERGY, -3.25e-15), (CURRENT, 7.5e-12), (CAPACITANCE, 2.5e-15)] {
            let s = u.fixed(si, 3);
            let (n, label) = s.split_once(' ').unwrap();
            assert_eq!(label, u.label);
            let scale = crate::readback::unit_scale(label).unwrap();
            assert!((n.parse::<f64>().unwrap() * scale - si).abs() < 1e-6 * si.abs(), "{s}");
        }
        assert_eq!(ENERGY.fixed(1.2345e-15, 2), "1.23 fJ");
        assert_eq!(PrintUnit::for_base("J"), Some(ENERGY));
        assert_eq!(PrintUnit::for_base("V"), None);
    }

    #[test]
    fn limits_print_as_the_specification_names_them() {
        assert_eq!(limit_terms(ENERGY_LIMIT, ENERGY), "5 % or 1 fJ");
        assert_eq!(limit_terms(DELAY_LIMIT, TIME), "5 % or 2 ps");
        assert_eq!(limit_terms(LEAKAGE_LIMIT, CURRENT), "5 % or 1 pA");
        assert_eq!(limit_terms(PIN_CAP_LIMIT, CAPACITANCE), "5 %");
        assert_eq!((trimmed(1.5), trimmed(0.01), trimmed(5.0), trimmed(-0.00001)), ("1.5".into(), "0.01".into(), "5".into(), "0".into()));
    }
}
