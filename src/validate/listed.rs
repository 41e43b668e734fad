//! A listed miss's measured figures, as UNMET.md writes them in the third
//! column of its table "Left out of the written library", and their
//! comparison with what a run measures.
//!
//! The column reads, for example,
//!
//! `3.93 ps (1.97 x the limit): rise_constraint (2,2), GATE and D at 1.5 ns, 4.25 ps predicted, 0.32 ps direct, at hold-05`
//!
//! that is: the worst error with its unit, its ratio to the allowed error
//! (`infinite` for a mismatch under an exact limit), then after a colon
//! where it was measured, as comma-separated parts: the Liberty table with
//! its grid point (`(i,j)`, or `(i)` for a one-column table), free words for
//! a person (the index values), the predicted and direct values with their
//! unit, and the point (`at <name>`). The error and the ratio must be
//! there; each other part is compared where the row names it. A figure
//! agrees with the measured value where the measured value, in the row's
//! unit, lies within half a unit of the row's last printed digit of it (the
//! measured value rounded to the printed digits; a value exactly half way
//! agrees with both neighbours).
//!
//! `format_listed` writes the column from a measured figure
//! (EntryVerdict::measured_figure gives one for a verdict, and
//! EntryVerdict::unmet_row the whole row, which `irsmith validate` prints
//! for each miss), so a row can be pasted from a run; any kind of listed
//! miss (a surrogate entry's verdict, a pair fit's check) that gives a
//! MeasuredFigure is judged by `compare_listed`.

/// A number as a row prints it: its value and its count of decimals.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Printed {
    pub value: f64,
    pub decimals: u32,
}

impl Printed {
    /// Plain decimal notation only (`-0.32`, `1234`, `3.93`): no exponent,
    /// no sign but a leading minus, digits on both sides of a point.
    pub fn parse(s: &str) -> Option<Printed> {
        let body = s.strip_prefix('-').unwrap_or(s);
        let (int, frac) = match body.split_once('.') {
            Some((i, f)) => (i, Some(f)),
            None => (body, None),
        };
        let digits = |t: &str| !t.is_empty() && t.chars().all(|c| c.is_ascii_digit());
        if !digits(int) || frac.is_some_and(|f| !digits(f)) {
            return None;
        }
        let value: f64 = s.parse().ok()?;
        Some(Printed { value, decimals: frac.map_or(0, |f| f.len() as u32) })
    }

    /// Half a unit of the last printed digit.
    pub fn half_step(&self) -> f64 {
        0.5 * 10f64.powi(-(self.decimals as i32))
    }

    /// Whether `measured` (in the unit this number is printed in) prints as
    /// this number: within half a unit of its last digit. The slack of
    /// 1e-9 of that half unit keeps a value exactly half way (1.9675 for
    /// 1.97) from failing on its binary rounding.
    pub fn holds(&self, measured: f64) -> bool {
        measured.is_finite() && (measured - self.value).abs() <= self.half_step() * (1.0 + 1e-9)
    }
}

impl std::fmt::Display for Printed {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{:.*}", self.decimals as usize, self.value)
    }
}

/// The units a listed figure is written in: an SI prefix on the base unit
/// of the measured value (s, J, A, F), read with the reading side's SI
/// prefixes (crate::readback::SI_PREFIXES, never the scales the rows are
/// written with, crate::units), or `sense` for a timing_sense mismatch (the
/// senses' codes: -1 negative, +1 positive, 0 non-unate).
pub const BASES: [&str; 5] = ["s", "J", "A", "F", "sense"];

/// A unit as written: `ps` is base s, scale 1e-12.
#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub text: String,
    pub base: &'static str,
    pub scale: f64,
}

impl Unit {
    pub fn parse(s: &str) -> Option<Unit> {
        if s == "sense" {
            return Some(Unit { text: s.into(), base: "sense", scale: 1.0 });
        }
        for b in BASES.iter().filter(|b| **b != "sense") {
            if let Some(p) = s.strip_suffix(b) {
                if let Some((_, scale)) = crate::readback::SI_PREFIXES.iter().find(|(q, _)| *q == p) {
                    return Some(Unit { text: s.into(), base: b, scale: *scale });
                }
            }
        }
        None
    }
}

/// The label a row is written under for values of SI base `base` and
/// the factor that scales them (the reports' units, crate::units: ps, fJ,
/// pA, fF, the scale of the specification's limits: 2 ps, 1 fJ, 1 pA), or
/// `sense` unscaled.
fn written_unit(base: &str) -> Option<(&'static str, f64)> {
    match base {
        "sense" => Some(("sense", 1.0)),
        b => crate::units::PrintUnit::for_base(b).map(|u| (u.label, u.of(1.0))),
    }
}

/// A number with its unit (`4.25 ps`).
#[derive(Clone, Debug, PartialEq)]
pub struct Quantity {
    pub number: Printed,
    pub unit: Unit,
}

impl Quantity {
    fn parse(s: &str) -> Option<Quantity> {
        let mut t = s.split_whitespace();
        let (n, u) = (t.next()?, t.next()?);
        if t.next().is_some() {
            return None;
        }
        Some(Quantity { number: Printed::parse(n)?, unit: Unit::parse(u)? })
    }
}

impl std::fmt::Display for Quantity {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(f, "{} {}", self.number, self.unit.text)
    }
}

/// The figures of a listed miss as its row writes them.
#[derive(Clone, Debug, PartialEq)]
pub struct ListedFigure {
    /// The worst error with its unit.
    pub error: Quantity,
    /// error / allowed; None where the row writes `infinite`.
    pub ratio: Option<Printed>,
    /// The Liberty table of the worst item, where the row names it.
    pub table: Option<String>,
    /// Its grid point, where the row names it: (i,j), or (i).
    pub grid: Option<Vec<usize>>,
    pub predicted: Option<Quantity>,
    pub direct: Option<Quantity>,
    /// The point's name (hold-05, corner-02), where the row names it.
    pub point: Option<String>,
}

/// What a run measured for a listed miss, in SI units of `base`.
#[derive(Clone, Debug, PartialEq)]
pub struct MeasuredFigure {
    pub error: f64,
    /// The SI unit of error, predicted and direct: one of BASES.
    pub base: &'static str,
    /// error / allowed (infinite for a mismatch under an exact limit).
    pub ratio: f64,
    pub table: Option<String>,
    pub grid: Option<Vec<usize>>,
    /// Words for a person on where the grid point lies (its index values),
    /// written after the table and never compared.
    pub index_text: Option<String>,
    pub predicted: Option<f64>,
    pub direct: Option<f64>,
    pub point: Option<String>,
}

/// Read a row's third column; what does not read is an error naming the
/// part (the caller names the line).
pub fn parse_listed(text: &str) -> Result<ListedFigure, String> {
    let form = "`<error> <unit> (<ratio> x the limit)` first, then optionally `: <table> (<i>,<j>), ..., <value> <unit> predicted, <value> <unit> direct, at <point>`";
    let (head, place) = match text.split_once(':') {
        Some((h, p)) => (h.trim(), Some(p.trim())),
        None => (text.trim(), None),
    };
    let (err, ratio) = head
        .strip_suffix(" x the limit)")
        .and_then(|h| h.split_once(" ("))
        .ok_or_else(|| format!("measured worst error '{text}' is not {form}"))?;
    let error = Quantity::parse(err).ok_or_else(|| format!("worst error '{err}' is not `<number> <unit>` (a plain decimal number; a unit of {} with an SI prefix, or sense)", BASES[..4].join(", ")))?;
    let ratio = match ratio.trim() {
        "infinite" => None,
        r => Some(Printed::parse(r).filter(|p| p.value >= 0.0).ok_or_else(|| format!("ratio '{r}' is not a plain decimal number nor `infinite`"))?),
    };
    let mut f = ListedFigure { error, ratio, table: None, grid: None, predicted: None, direct: None, point: None };
    let Some(place) = place else { return Ok(f) };
    let parts: Vec<&str> = place.split(", ").map(str::trim).collect();
    // The table, and its grid point in brackets.
    let (table, grid) = match parts[0].split_once(" (") {
        Some((t, g)) => (t, Some(g.strip_suffix(')').ok_or_else(|| format!("grid point '({g}' does not end with ')'"))?)),
        None => (parts[0], None),
    };
    if table.is_empty() || !table.chars().all(|c| c.is_ascii_lowercase() || c == '_') {
        return Err(format!("'{}' after the colon is not a Liberty table name (with its grid point in brackets)", parts[0]));
    }
    f.table = Some(table.to_string());
    if let Some(g) = grid {
        let v: Option<Vec<usize>> = g.split(',').map(|x| x.trim().parse().ok()).collect();
        f.grid = Some(v.filter(|v| v.len() == 1 || v.len() == 2).ok_or_else(|| format!("grid point '({g})' is not (i,j) nor (i)"))?);
    }
    for (k, p) in parts.iter().enumerate().skip(1) {
        if let Some(q) = p.strip_suffix(" predicted") {
            f.predicted = Some(Quantity::parse(q).ok_or_else(|| format!("predicted value '{q}' is not `<number> <unit>`"))?);
        } else if let Some(q) = p.strip_suffix(" direct") {
            f.direct = Some(Quantity::parse(q).ok_or_else(|| format!("direct value '{q}' is not `<number> <unit>`"))?);
        } else if let Some(name) = p.strip_prefix("at ") {
            if k + 1 != parts.len() || name.is_empty() || name.contains(char::is_whitespace) {
                return Err(format!("'{p}' is not the last part `at <point>` (a point's name, as hold-05)"));
            }
            f.point = Some(name.to_string());
        }
        // Any other part is words for a person (the index values).
    }
    Ok(f)
}

/// Three significant digits in plain decimal notation (no exponent).
fn sig3(x: f64) -> String {
    if x == 0.0 || !x.is_finite() {
        return format!("{x}");
    }
    let d = (2 - x.abs().log10().floor() as i32).clamp(0, 12) as usize;
    format!("{x:.d$}")
}

/// The third column of a row for `m`: the worst error and the predicted
/// and direct values to three significant digits in the unit of
/// the reports' unit of its base (crate::units), the ratio to two
/// decimals. parse_listed reads it back and compare_listed passes it
/// against `m`.
pub fn format_listed(m: &MeasuredFigure) -> Result<String, String> {
    let (label, per_si) = written_unit(m.base).ok_or_else(|| format!("no unit for values in '{}'", m.base))?;
    let q = |v: f64| format!("{} {label}", sig3(v * per_si));
    if !m.error.is_finite() || m.ratio.is_nan() {
        return Err(format!("error {} and ratio {} do not make a listed figure", m.error, m.ratio));
    }
    let ratio = if m.ratio.is_finite() { format!("{:.2}", m.ratio) } else { "infinite".into() };
    let mut s = format!("{} ({ratio} x the limit)", q(m.error));
    let mut parts = Vec::new();
    if let Some(t) = &m.table {
        parts.push(match &m.grid {
            Some(g) => format!("{t} ({})", g.iter().map(|i| i.to_string()).collect::<Vec<_>>().join(",")),
            None => t.clone(),
        });
        if let Some(i) = &m.index_text {
            parts.push(i.clone());
        }
        if let Some(p) = m.predicted {
            parts.push(format!("{} predicted", q(p)));
        }
        if let Some(d) = m.direct {
            parts.push(format!("{} direct", q(d)));
        }
        if let Some(p) = &m.point {
            parts.push(format!("at {p}"));
        }
        s.push_str(": ");
        s.push_str(&parts.join(", "));
    }
    Ok(s)
}

/// One quantity of a row against its measured SI value: the same base
/// unit and, in the row's unit, the printed digits.
fn compare_quantity(what: &str, listed: &Quantity, base: &str, measured: Option<f64>, bad: &mut Vec<String>) {
    let Some(m) = measured else {
        bad.push(format!("{what}: listed {listed}, the run measured none"));
        return;
    };
    if listed.unit.base != base {
        bad.push(format!("{what}: listed in {} (a value in {}), measured in {base}", listed.unit.text, listed.unit.base));
        return;
    }
    let v = m / listed.unit.scale;
    if !listed.number.holds(v) {
        bad.push(format!("{what}: listed {listed}, measured {:.*} {} ({:.*} at the listed digits)", listed.number.decimals as usize + 2, v, listed.unit.text, listed.number.decimals as usize, v));
    }
}

/// The row's figures against the run's: Ok where every figure the row
/// writes agrees to its printed digits (and its unit's base, table, grid
/// point and point are the run's); else every difference, with the listed
/// and the measured values.
pub fn compare_listed(listed: &ListedFigure, measured: &MeasuredFigure) -> Result<(), String> {
    let mut bad = Vec::new();
    compare_quantity("worst error", &listed.error, measured.base, Some(measured.error), &mut bad);
    match (&listed.ratio, measured.ratio.is_finite()) {
        (None, false) => {}
        (None, true) => bad.push(format!("ratio: listed infinite, measured {:.4}", measured.ratio)),
        (Some(r), false) => bad.push(format!("ratio: listed {r}, measured {}", measured.ratio)),
        (Some(r), true) if !r.holds(measured.ratio) => bad.push(format!("ratio: listed {r}, measured {:.*} ({:.*} at the listed digits)", r.decimals as usize + 2, measured.ratio, r.decimals as usize, measured.ratio)),
        (Some(_), true) => {}
    }
    if let Some(t) = &listed.table {
        if measured.table.as_ref() != Some(t) {
            bad.push(format!("table: listed {t}, measured {}", measured.table.as_deref().unwrap_or("none")));
        }
    }
    if let Some(g) = &listed.grid {
        if measured.grid.as_ref() != Some(g) {
            bad.push(format!("grid point: listed {g:?}, measured {}", measured.grid.as_ref().map_or("none".into(), |m| format!("{m:?}"))));
        }
    }
    if let Some(p) = &listed.predicted {
        compare_quantity("predicted", p, measured.base, measured.predicted, &mut bad);
    }
    if let Some(d) = &listed.direct {
        compare_quantity("direct", d, measured.base, measured.direct, &mut bad);
    }
    if let Some(p) = &listed.point {
        if measured.point.as_ref() != Some(p) {
            bad.push(format!("point: listed {p}, measured {}", measured.point.as_deref().unwrap_or("none")));
        }
    }
    if bad.is_empty() {
        Ok(())
    } else {
        Err(bad.join("; "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// UNMET.md's dlxtp_1 row as written on the run of 2026-12-19.
    pub const DLXTP_ROW: &str = "3.93 ps (1.97 x the limit): rise_constraint (2,2), GATE and D at 1.5 ns, 4.25 ps predicted, 0.32 ps direct, at hold-05";

    fn measured() -> MeasuredFigure {
        MeasuredFigure {
            error: 3.9349e-12,
            base: "s",
            ratio: 1.9675,
            table: Some("rise_constraint".into()),
            grid: Some(vec![2, 2]),
            index_text: Some("GATE and D at 1.5 ns".into()),
            predicted: Some(4.2512e-12),
            direct: Some(0.3163e-12),
            point: Some("hold-05".into()),
        }
    }

    #[test]
    fn a_row_reads_into_its_figures() {
        let f = parse_listed(DLXTP_ROW).unwrap();
        assert_eq!(f.error, Quantity { number: Printed { value: 3.93, decimals: 2 }, unit: Unit { text: "ps".into(), base: "s", scale: 1e-12 } });
        assert_eq!(f.ratio, Some(Printed { value: 1.97, decimals: 2 }));
        assert_eq!(f.table.as_deref(), Some("rise_constraint"));
        assert_eq!(f.grid, Some(vec![2, 2]));
        assert_eq!(f.predicted.as_ref().map(|q| q.number.value), Some(4.25));
        assert_eq!(f.direct.as_ref().map(|q| q.number.value), Some(0.32));
        assert_eq!(f.point.as_deref(), Some("hold-05"));
        // The bare figures, an infinite ratio, a one-column grid point.
        let f = parse_listed("2 sense (infinite x the limit)").unwrap();
        assert_eq!((f.error.unit.base, f.ratio, f.table), ("sense", None, None));
        let f = parse_listed("12.5 pA (1.20 x the limit): rise_constraint (4)").unwrap();
        assert_eq!((f.error.unit.scale, f.grid), (1e-12, Some(vec![4])));
        assert!(compare_listed(&parse_listed(DLXTP_ROW).unwrap(), &measured()).is_ok());
    }

    /// A garbled column fails, naming the part that does not read.
    #[test]
    fn a_garbled_column_fails() {
        for (bad, says) in [
            ("", "is not"),
            ("3.93 ps", "is not"),
            ("3.93 ps (1.97)", "is not"),
            ("about 3.93 ps (1.97 x the limit)", "worst error"),
            ("3.93e0 ps (1.97 x the limit)", "worst error"),
            ("3.93 (1.97 x the limit)", "worst error"),
            ("3.93 qs (1.97 x the limit)", "worst error"),
            ("3.93 ps (one x the limit)", "ratio"),
            ("3.93 ps (-1.97 x the limit)", "ratio"),
            ("3.93 ps (1.97 x the limit): Rise constraint (2,2)", "table"),
            ("3.93 ps (1.97 x the limit): rise_constraint (2,x)", "grid point"),
            ("3.93 ps (1.97 x the limit): rise_constraint (2,2,1)", "grid point"),
            ("3.93 ps (1.97 x the limit): rise_constraint (2,2", "grid point"),
            ("3.93 ps (1.97 x the limit): rise_constraint, four ps predicted", "predicted"),
            ("3.93 ps (1.97 x the limit): rise_constraint, 0.32 direct", "direct"),
            ("3.93 ps (1.97 x the limit): rise_constraint, at hold-05, 4.25 ps predicted", "last part"),
            ("3.93 ps (1.97 x the limit): rise_constraint, at hold 05", "last part"),
        ] {
            let e = parse_listed(bad).unwrap_err();
            assert!(e.contains(says), "{bad}: {e}");
        }
    }

    /// The digits printed decide: the measured value rounded to them must
    /// be the listed one. Just inside and just past, on each side, for the
    /// error and for the ratio.
    #[test]
    fn figures_agree_to_their_printed_digits_and_no_further() {
        let f = parse_listed(DLXTP_ROW).unwrap();
        let with = |e: f64, r: f64| MeasuredFigure { error: e, ratio: r, ..measured() };
        for (e, r, ok) in [
            (3.9349e-12, 1.9675, true),
            (3.9251e-12, 1.9651, true),
            (3.9351e-12, 1.97, false),
            (3.9249e-12, 1.97, false),
            (3.93e-12, 1.9751, false),
            (3.93e-12, 1.9649, false),
        ] {
            let got = compare_listed(&f, &with(e, r));
            assert_eq!(got.is_ok(), ok, "{e} {r}: {got:?}");
        }
        // One digit off in the row, up and down, for each.
        for (from, to, what) in [("3.93 ps (", "3.94 ps (", "worst error: listed 3.94 ps, measured 3.9349 ps (3.93 at the listed digits)"), ("3.93 ps (", "3.92 ps (", "worst error: listed 3.92 ps"), ("(1.97 x", "(1.98 x", "ratio: listed 1.98, measured 1.9675"), ("(1.97 x", "(1.96 x", "ratio: listed 1.96")] {
            let e = compare_listed(&parse_listed(&DLXTP_ROW.replacen(from, to, 1)).unwrap(), &measured()).unwrap_err();
            assert!(e.contains(what), "{to}: {e}");
        }
        // Fewer digits allow more: 3.9 ps holds 3.9349.
        assert!(compare_listed(&parse_listed("3.9 ps (2.0 x the limit)").unwrap(), &measured()).is_ok());
        assert!(compare_listed(&parse_listed("3.95 ps (1.97 x the limit)").unwrap(), &measured()).is_err());
    }

    /// A figure the row names other than the run's fails: the unit's kind,
    /// an infinite ratio on one side only, the table, the grid point, the
    /// predicted or direct value, the point.
    #[test]
    fn each_other_figure_of_the_row_is_compared() {
        for (from, to, what) in [
            ("3.93 ps (", "3.93 pA (", "listed in pA (a value in A), measured in s"),
            ("(1.97 x", "(infinite x", "ratio: listed infinite"),
            ("rise_constraint (2,2)", "fall_constraint (2,2)", "table: listed fall_constraint"),
            ("(2,2)", "(2,1)", "grid point: listed [2, 1]"),
            ("4.25 ps predicted", "4.26 ps predicted", "predicted: listed 4.26 ps"),
            ("0.32 ps direct", "0.33 ps direct", "direct: listed 0.33 ps"),
            ("0.32 ps direct", "0.32 fJ direct", "direct: listed in fJ"),
            ("at hold-05", "at hold-06", "point: listed hold-06"),
        ] {
            let row = DLXTP_ROW.replacen(from, to, 1);
            assert_ne!(row, DLXTP_ROW);
            let e = compare_listed(&parse_listed(&row).unwrap(), &measured()).unwrap_err();
            assert!(e.contains(what), "{to}: {e}");
        }
        let e = compare_listed(&parse_listed(DLXTP_ROW).unwrap(), &MeasuredFigure { ratio: f64::INFINITY, ..measured() }).unwrap_err();
        assert!(e.contains("ratio: listed 1.97, measured inf"), "{e}");
        // The same value in another prefix of the same unit agrees.
        assert!(compare_listed(&parse_listed("0.00393 ns (1.97 x the limit)").unwrap(), &measured()).is_ok());
    }

    /// What format_listed writes reads back and agrees with what it was
    /// written from, for each unit and for an infinite ratio; the example
    /// row's figures are written as the row has them.
    #[test]
    fn a_written_column_reads_back_and_agrees() {
        let m = measured();
        let s = format_listed(&m).unwrap();
        assert_eq!(s, "3.93 ps (1.97 x the limit): rise_constraint (2,2), GATE and D at 1.5 ns, 4.25 ps predicted, 0.316 ps direct, at hold-05");
        for m in [
            m.clone(),
            MeasuredFigure { base: "A", error: 12.345e-12, predicted: Some(1.1e-9), direct: Some(1.087655e-9), table: Some("leakage_power".into()), grid: None, index_text: None, ratio: 0.1234, ..m.clone() },
            MeasuredFigure { base: "J", error: 1234.5e-15, predicted: Some(-3e-15), ..m.clone() },
            MeasuredFigure { base: "F", error: 0.000123e-15, ..m.clone() },
            MeasuredFigure { base: "sense", error: 2.0, ratio: f64::INFINITY, table: Some("timing_sense".into()), grid: None, index_text: None, predicted: Some(-1.0), direct: Some(1.0), ..m.clone() },
            MeasuredFigure { table: None, ..m.clone() },
        ] {
            let s = format_listed(&m).unwrap();
            let f = parse_listed(&s).unwrap_or_else(|e| panic!("{s}: {e}"));
            compare_listed(&f, &m).unwrap_or_else(|e| panic!("{s}: {e}"));
        }
        assert!(format_listed(&MeasuredFigure { base: "V", ..m.clone() }).is_err());
        assert!(format_listed(&MeasuredFigure { ratio: f64::NAN, ..m }).is_err());
    }
}
