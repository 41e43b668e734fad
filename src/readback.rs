//! Reading a report's printed figures back against their source.
//!
//! A report prints a figure as a number (plain decimal `-0.123`, `+1.234`,
//! `25`, or with an exponent `-1.2340e-3`) in a unit it names beside the
//! number or in a heading: an SI prefix on J, s, A, F or V (`fJ`, `ps`,
//! `pA`, `pF`, `ns`), or none for a ratio, a count, an adjusted R^2 or a
//! logarithm (`ln(I/I0)`). To read it back, the figure's source (pairs.json,
//! model.json, verdicts.json, the values a gate computed) gives its SI
//! value, which is divided by the label's SI prefix from this module's own
//! table (SI_PREFIXES; never crate::units, where the reports scale what
//! they print) and must print as the number did: within half a unit of the
//! number's last printed digit, the figure's "allowed" error. A figure
//! printed at a wrong scale, or under a wrong label, is off by that factor
//! (2, 1000) and shows as an error many times its half unit.
//!
//! `Readback` collects the figures of one report as they are read, and
//! gives one MISS line per group (a cell's response, a verdict's entry)
//! that has a figure past its printed digits: the worst of them, with the
//! printed value, the value it should print and the ratio past its
//! tolerance. A word the report prints from its source (a point's name, a
//! verdict word) that differs is a MISS line of its own. What does not read
//! (a line of another form, a number that is not one, an unknown unit) is
//! an error for the caller: the check cannot run, which fails.
use std::fmt::Write;

/// The SI prefixes a printed unit may carry, with their factors.
pub const SI_PREFIXES: [(&str, f64); 8] = [("a", 1e-18), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("", 1.0), ("k", 1e3)];
/// The SI units a printed label may name.
pub const SI_BASES: [&str; 5] = ["J", "s", "A", "F", "V"];
/// Labels of figures without a unit, read at scale 1: none, and the
/// natural logarithm of a current ratio (the pair fits' leakage).
pub const UNITLESS: [&str; 2] = ["", "ln(I/I0)"];

/// The SI value of one printed unit of `label` (`fJ`: 1e-15), or None for
/// a label that is not an SI prefix on a known unit nor unit-less.
pub fn unit_scale(label: &str) -> Option<f64> {
    if UNITLESS.contains(&label) {
        return Some(1.0);
    }
    for b in SI_BASES {
        if let Some(p) = label.strip_suffix(b) {
            if let Some((_, f)) = SI_PREFIXES.iter().find(|(q, _)| *q == p) {
                return Some(*f);
            }
        }
    }
    None
}

/// A number as a report printed it.
#[derive(Clone, Debug, PartialEq)]
pub struct Number {
    pub text: String,
    pub value: f64,
    decimals: u32,
    exponent: Option<i32>,
}

impl Number {
    /// `[+-]digits[.digits][e[+-]digits]`; anything else is None.
    pub fn parse(s: &str) -> Option<Number> {
        let body = s.strip_prefix(['-', '+']).unwrap_or(s);
        let (mantissa, exponent) = match body.split_once(['e', 'E']) {
            Some((m, e)) => (m, Some(e.strip_prefix('+').unwrap_or(e))),
            None => (body, None),
        };
        let digits = |t: &str| !t.is_empty() && t.chars().all(|c| c.is_ascii_digit());
        let (int, frac) = match mantissa.split_once('.') {
            Some((i, f)) => (i, Some(f)),
            None => (mantissa, None),
        };
        if !digits(int) || frac.is_some_and(|f| !digits(f)) {
            return None;
        }
        let exponent = match exponent {
            Some(e) => {
                let neg = e.starts_with('-');
                let d = e.strip_prefix('-').unwrap_or(e);
                if !digits(d) {
                    return None;
                }
                let v: i32 = d.parse().ok()?;
                Some(if neg { -v } else { v })
            }
            None => None,
        };
        let value: f64 = s.strip_prefix('+').unwrap_or(s).parse().ok()?;
        Some(Number { text: s.to_string(), value, decimals: frac.map_or(0, |f| f.len() as u32), exponent })
    }

    /// Half a unit of the last printed digit.
    pub fn half_step(&self) -> f64 {
        0.5 * 10f64.powi(self.exponent.unwrap_or(0) - self.decimals as i32)
    }

    /// `v` written to this number's digits, in its notation (a sign
    /// always, where the number was printed with one).
    pub fn same_digits(&self, v: f64) -> String {
        let d = self.decimals as usize;
        match (self.exponent, self.text.starts_with('+')) {
            (Some(_), false) => format!("{v:.d$e}"),
            (Some(_), true) => format!("{v:+.d$e}"),
            (None, false) => format!("{v:.d$}"),
            (None, true) => format!("{v:+.d$}"),
        }
    }
}

/// One printed figure tied to its source.
#[derive(Clone, Debug, PartialEq)]
pub struct Tie {
    /// What it belongs to: "nand2_1 arc A when B rise_power".
    pub group: String,
    /// Which figure of the group: "W beta_11 physical".
    pub figure: String,
    pub number: Number,
    pub unit: String,
    /// The source's value in the printed unit.
    pub expected: f64,
}

impl Tie {
    pub fn error(&self) -> f64 {
        (self.number.value - self.expected).abs()
    }
    /// Half a unit of the printed last digit; the slack of 1e-9 of it keeps
    /// a value exactly half way (and its binary rounding) on both sides.
    pub fn allowed(&self) -> f64 {
        self.number.half_step() * (1.0 + 1e-9)
    }
    /// error / allowed; infinite for a source that is not a number.
    pub fn ratio(&self) -> f64 {
        if self.expected.is_finite() {
            self.error() / self.allowed()
        } else {
            f64::INFINITY
        }
    }
    pub fn holds(&self) -> bool {
        self.expected.is_finite() && self.error() <= self.allowed()
    }
}

/// The figures and words of one report, read back.
#[derive(Clone, Debug, Default)]
pub struct Readback {
    /// The report as the MISS lines name it ("pairs.txt").
    pub report: String,
    pub ties: Vec<Tie>,
    /// Words that differ from their source, each a whole MISS line.
    pub word_misses: Vec<String>,
    pub words: usize,
}

impl Readback {
    pub fn new(report: &str) -> Readback {
        Readback { report: report.to_string(), ..Default::default() }
    }

    /// Tie the printed `number` in `unit` to the source's SI value `si`;
    /// an unreadable number or unit is an error naming the figure.
    pub fn figure(&mut self, group: &str, figure: &str, number: &str, unit: &str, si: f64) -> Result<(), String> {
        let n = Number::parse(number).ok_or_else(|| format!("{} {group} {figure}: '{number}' is not a number", self.report))?;
        let scale = unit_scale(unit).ok_or_else(|| format!("{} {group} {figure}: '{unit}' is not a unit the reports print in (an SI prefix on {}, or {})", self.report, SI_BASES.join(", "), UNITLESS.iter().map(|u| format!("'{u}'")).collect::<Vec<_>>().join(" or ")))?;
        self.ties.push(Tie { group: group.into(), figure: figure.into(), number: n, unit: unit.into(), expected: si / scale });
        Ok(())
    }

    /// A word (a name, a verdict) printed from the source: it must be the
    /// source's.
    pub fn word(&mut self, group: &str, figure: &str, printed: &str, expected: &str) {
        self.words += 1;
        if printed != expected {
            self.word_misses.push(format!("MISS {group}, {}, {figure}: printed '{printed}', the source gives '{expected}'", self.report));
        }
    }

    pub fn pass(&self) -> bool {
        self.word_misses.is_empty() && self.ties.iter().all(Tie::holds)
    }

    /// One MISS line per group with a figure past its printed digits (the
    /// worst, by ratio; the first of equal ones), then the word misses.
    pub fn miss_lines(&self) -> Vec<String> {
        let mut groups: Vec<&str> = Vec::new();
        for t in &self.ties {
            if !groups.contains(&t.group.as_str()) {
                groups.push(&t.group);
            }
        }
        let mut out = Vec::new();
        for g in groups {
            let of: Vec<&Tie> = self.ties.iter().filter(|t| t.group == g).collect();
            let past: Vec<&&Tie> = of.iter().filter(|t| !t.holds()).collect();
            let Some(w) = past.iter().copied().copied().reduce(|a, b| if b.ratio() > a.ratio() { b } else { a }) else { continue };
            out.push(miss_line(&self.report, w, past.len(), of.len()));
        }
        out.extend(self.word_misses.iter().cloned());
        out
    }

    /// "pairs.txt: 1234 figures and 56 words read back against <source>,
    /// 0 past their printed digits" and the MISS lines under it.
    pub fn report(&self, source: &str) -> String {
        let mut s = String::new();
        let past = self.ties.iter().filter(|t| !t.holds()).count();
        let _ = writeln!(s, "{}: {} figures and {} words read back against {source}, {past} figures past their printed digits, {} words differ", self.report, self.ties.len(), self.words, self.word_misses.len());
        for l in self.miss_lines() {
            let _ = writeln!(s, "{l}");
        }
        s
    }
}

/// The MISS line of a group's worst figure: "MISS nand2_1 arc A when B
/// rise_power, pairs.txt, W beta_1 coded: printed -1.2340e-3 fJ, should
/// print -1.2340e0 fJ, 1000 times the printed value (allowed 5.000e-5,
/// ratio 24670.000); 30 of 34 figures of it past their printed digits".
fn miss_line(report: &str, w: &Tie, past: usize, of: usize) -> String {
    let unit = if w.unit.is_empty() { String::new() } else { format!(" {}", w.unit) };
    let factor = if w.number.value != 0.0 && w.expected.is_finite() && w.expected != 0.0 { format!(", {} times the printed value", sig4(w.expected / w.number.value)) } else { String::new() };
    let ratio = if w.ratio().is_finite() { format!("{:.3}", w.ratio()) } else { "infinite".into() };
    format!(
        "MISS {}, {report}, {}: printed {}{unit}, should print {}{unit}{factor} (allowed {:.3e}, ratio {ratio}); {past} of {of} figures of it past their printed digits",
        w.group,
        w.figure,
        w.number.text,
        w.number.same_digits(w.expected),
        w.allowed()
    )
}

/// Four significant digits, plain where that reads (1000, 0.5, 2.003).
fn sig4(x: f64) -> String {
    if !(1e-4..1e7).contains(&x.abs()) {
        return format!("{x:.3e}");
    }
    let d = (3 - x.abs().log10().floor() as i32).max(0) as usize;
    format!("{x:.d$}")
}

/// A report's lines, read in order, with errors that name the report and
/// the line.
pub struct Lines<'a> {
    name: String,
    lines: Vec<&'a str>,
    at: usize,
}

impl<'a> Lines<'a> {
    pub fn new(name: &str, text: &'a str) -> Lines<'a> {
        Lines { name: name.to_string(), lines: text.lines().collect(), at: 0 }
    }

    /// An error at the current line (the last one read).
    pub fn err(&self, what: &str) -> String {
        match self.at.checked_sub(1).and_then(|k| self.lines.get(k)) {
            Some(l) => format!("{} line {}: {what}: '{l}'", self.name, self.at),
            None => format!("{}: {what}", self.name),
        }
    }

    pub fn peek(&self) -> Option<&'a str> {
        self.lines.get(self.at).copied()
    }

    pub fn next(&mut self, expected: &str) -> Result<&'a str, String> {
        match self.lines.get(self.at) {
            Some(l) => {
                self.at += 1;
                Ok(l)
            }
            None => Err(format!("{}: ends after line {} where {expected} should follow", self.name, self.at)),
        }
    }

    /// The next line, which must begin with `prefix`; the rest of it.
    pub fn prefixed(&mut self, prefix: &str) -> Result<&'a str, String> {
        let l = self.next(&format!("a line beginning '{prefix}'"))?;
        l.strip_prefix(prefix).ok_or_else(|| self.err(&format!("expected a line beginning '{prefix}'")))
    }

    /// The next line, which must be `line`.
    pub fn exact(&mut self, line: &str) -> Result<(), String> {
        let l = self.next(&format!("'{line}'"))?;
        if l == line {
            Ok(())
        } else {
            Err(self.err(&format!("expected '{line}'")))
        }
    }

    /// Nothing but blank lines is left.
    pub fn end(&mut self) -> Result<(), String> {
        while let Some(l) = self.peek() {
            self.at += 1;
            if !l.trim().is_empty() {
                return Err(self.err("a line after the report's end"));
            }
        }
        Ok(())
    }
}

/// A limit's terms as the reports print them (crate::units::limit_terms:
/// "5 % or 1 fJ", or "5 %" for a limit with no absolute term) tied to the
/// specification's `limit`: its percentage and its absolute term in the
/// unit printed. Terms of another form are an error.
pub fn limit_terms(r: &mut Readback, group: &str, name: &str, terms: &str, limit: crate::validate::compare::Limit) -> Result<(), String> {
    let report = r.report.clone();
    let bad = || format!("{report} {group}: the {name} limit '{terms}' is not '<percent> %' or '<percent> % or <number> <unit>'");
    let (pct, abs) = match terms.split_once(" % or ") {
        Some((p, a)) => (p, Some(a)),
        None => (terms.strip_suffix(" %").ok_or_else(bad)?, None),
    };
    r.figure(group, &format!("{name} limit, relative (%)"), pct, "", 100.0 * limit.rel)?;
    match (abs, limit.abs) {
        (Some(a), v) => {
            let (n, u) = quantity(a).ok_or_else(bad)?;
            r.figure(group, &format!("{name} limit, absolute"), n, u, v)
        }
        (None, v) if v == 0.0 => Ok(()),
        (None, _) => Err(format!("{} {group}: the {name} limit '{terms}' does not name the specification's absolute term", r.report)),
    }
}

/// "12.345 ps" as (number, unit); None where it is not two words.
pub fn quantity(s: &str) -> Option<(&str, &str)> {
    let (n, u) = s.trim().split_once(' ')?;
    (!u.contains(' ')).then_some((n, u))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn labels_read_with_the_si_prefixes() {
        for (l, f) in [("fJ", 1e-15), ("pJ", 1e-12), ("J", 1.0), ("ps", 1e-12), ("ns", 1e-9), ("pA", 1e-12), ("fF", 1e-15), ("pF", 1e-12), ("mV", 1e-3), ("", 1.0), ("ln(I/I0)", 1.0)] {
            assert_eq!(unit_scale(l), Some(f), "{l}");
        }
        for l in ["qJ", "fj", "f J", "W", "fJ "] {
            assert_eq!(unit_scale(l), None, "{l}");
        }
    }

    #[test]
    fn numbers_read_with_their_digits() {
        for (s, v, half) in [("-1.2340e-3", -1.234e-3, 0.5e-7), ("1.0e2", 100.0, 5.0), ("+0.123", 0.123, 0.5e-3), ("25", 25.0, 0.5), ("-0.0000", 0.0, 0.5e-4), ("7.5E+1", 75.0, 0.5)] {
            let n = Number::parse(s).unwrap_or_else(|| panic!("{s}"));
            assert!((n.value - v).abs() < 1e-15 * v.abs().max(1.0) && (n.half_step() - half).abs() < 1e-12 * half, "{s}: {n:?} {}", n.half_step());
        }
        for s in ["", "-", "1.", ".5", "1e", "1e+-2", "1.2.3", "one", "1,5", "NaN", "inf", "1 000", "--1"] {
            assert_eq!(Number::parse(s), None, "{s}");
        }
        assert_eq!(Number::parse("-1.2340e-3").unwrap().same_digits(-1.234), "-1.2340e0");
        assert_eq!(Number::parse("0.12").unwrap().same_digits(0.125001), "0.13");
    }

    /// Just inside and just past half a unit of the last digit, on each
    /// side, plain and with an exponent.
    #[test]
    fn a_figure_holds_within_half_its_last_digit_and_no_further() {
        for (printed, unit, si_at_edge) in [("1.234", "fJ", 1.234e-15), ("-1.2340e-3", "fJ", -1.234e-18), ("12.5", "ps", 12.5e-12)] {
            let n = Number::parse(printed).unwrap();
            let half = n.half_step() * unit_scale(unit).unwrap();
            for (sign, factor, holds) in [(1.0, 0.999, true), (-1.0, 0.999, true), (1.0, 1.001, false), (-1.0, 1.001, false)] {
                let mut r = Readback::new("t.txt");
                r.figure("g", "f", printed, unit, si_at_edge + sign * factor * half).unwrap();
                assert_eq!(r.pass(), holds, "{printed} {sign} {factor}: {:?}", r.ties);
            }
        }
    }

    /// The specification's form of the fault (pJ values under fJ, 1000
    /// times too small) and a factor of 2 each way are caught, and the
    /// MISS line names the printed value, the value it should print, the
    /// factor and the ratio past the tolerance in the form the planted
    /// faults' matcher reads.
    #[test]
    fn a_wrong_scale_is_a_miss_with_its_figures() {
        let si = -1.2345e-15;
        for (printed, factor) in [(format!("{:.4e}", si * 1e12), "1000"), (format!("{:.4e}", si * 2e15), "0.5000"), (format!("{:.4e}", si * 0.5e15), "2.000")] {
            let mut r = Readback::new("pairs.txt");
            r.figure("nand2_1 arc A when B rise_power", "W beta_1 coded", &printed, "fJ", si).unwrap();
            r.figure("nand2_1 arc A when B rise_power", "nominal", "1.000", "fJ", 1e-15).unwrap();
            assert!(!r.pass());
            let m = r.miss_lines();
            assert_eq!(m.len(), 1, "{m:?}");
            assert!(m[0].starts_with(&format!("MISS nand2_1 arc A when B rise_power, pairs.txt, W beta_1 coded: printed {printed} fJ, should print -1.2345e0 fJ, {factor} times the printed value (allowed ")), "{}", m[0]);
            assert!(m[0].ends_with("; 1 of 2 figures of it past their printed digits"), "{}", m[0]);
            let ratio: f64 = m[0].split(", ratio ").nth(1).unwrap().split(')').next().unwrap().parse().unwrap();
            assert!(ratio > 1000.0, "{}", m[0]);
        }
    }

    /// The MISS line of a group is its worst figure, in either order; one
    /// group failing leaves the others' figures out of the MISS lines.
    #[test]
    fn the_worst_figure_of_a_group_is_named_in_either_order() {
        let a = ("beta_1", "2.000", 1.0e-15);
        let b = ("beta_2", "2.000", 4.0e-15);
        for order in [[a, b], [b, a]] {
            let mut r = Readback::new("r");
            for (f, n, si) in order {
                r.figure("cell x", f, n, "fJ", si).unwrap();
            }
            r.figure("cell y", "nominal", "2.000", "fJ", 2.0e-15).unwrap();
            let m = r.miss_lines();
            assert_eq!(m.len(), 1, "{m:?}");
            assert!(m[0].starts_with("MISS cell x, r, beta_2: printed 2.000 fJ, should print 4.000 fJ") && m[0].contains("2 of 2 figures"), "{}", m[0]);
        }
    }

    /// A limit's terms tie to the specification's; a term printed at a
    /// wrong scale or missing is caught.
    #[test]
    fn limit_terms_read_back() {
        use crate::limits::{ENERGY_LIMIT, PIN_CAP_LIMIT};
        let mut r = Readback::new("r");
        limit_terms(&mut r, "g", "energy", "5 % or 1 fJ", ENERGY_LIMIT).unwrap();
        limit_terms(&mut r, "g", "capacitance", "5 %", PIN_CAP_LIMIT).unwrap();
        assert!(r.pass() && r.ties.len() == 3);
        limit_terms(&mut r, "g", "energy", "5 % or 0.001 fJ", ENERGY_LIMIT).unwrap();
        assert!(r.miss_lines()[0].starts_with("MISS g, r, energy limit, absolute: printed 0.001 fJ, should print 1.000 fJ"), "{:?}", r.miss_lines());
        assert!(limit_terms(&mut r, "g", "energy", "5 %", ENERGY_LIMIT).is_err());
        assert!(limit_terms(&mut r, "g", "energy", "5 % or one fJ", ENERGY_LIMIT).is_err());
        assert!(limit_terms(&mut r, "g", "energy", "five", ENERGY_LIMIT).is_err());
    }

    #[test]
    fn unreadable_figures_and_differing_words() {
        let mut r = Readback::new("r");
        assert!(r.figure("g", "f", "1.0x", "fJ", 1e-15).unwrap_err().contains("'1.0x' is not a number"));
        assert!(r.figure("g", "f", "1.0", "qJ", 1e-15).unwrap_err().contains("'qJ' is not a unit"));
        r.word("g", "point", "hold-01", "hold-01");
        assert!(r.pass());
        r.word("g", "point", "hold-01", "hold-02");
        assert!(!r.pass());
        assert_eq!(r.miss_lines(), vec!["MISS g, r, point: printed 'hold-01', the source gives 'hold-02'".to_string()]);
        r.figure("g", "f", "1.0", "fJ", f64::NAN).unwrap();
        assert!(r.miss_lines()[0].contains("(allowed 5.000e-2, ratio infinite)"), "{:?}", r.miss_lines());
    }
}
