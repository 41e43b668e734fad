//! The generic Liberty tree and its writer.
//!
//! A group is `name (args) { items }`; an item is a simple attribute
//! `name : value ;`, a complex attribute `name (v1, v2, ...) ;` or a nested
//! group. `Display for Group` writes Liberty that `parse_liberty` reads back
//! to an equal tree.
use std::fmt::{self, Write};

/// An attribute value.
#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    /// A bare number: `1.8`, `-0.5`, `1e-3`.
    Number(f64),
    /// A quoted string, without its quotes; escapes are kept as written.
    Str(String),
    /// A bare word or expression: `top`, `library`, `A & B`.
    Word(String),
}

impl Value {
    pub fn as_f64(&self) -> Option<f64> {
        match self {
            Value::Number(x) => Some(*x),
            _ => None,
        }
    }

    /// The text of a string or word (numbers are not text).
    pub fn as_str(&self) -> Option<&str> {
        match self {
            Value::Str(s) | Value::Word(s) => Some(s),
            Value::Number(_) => None,
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub enum Item {
    /// `name : value ;`
    Attr(String, Value),
    /// `name (a, b, ...) ;`
    Complex(String, Vec<Value>),
    Group(Group),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub name: String,
    /// The names in the parentheses, without quotes: `cell ("inv")` -> ["inv"].
    pub args: Vec<String>,
    pub items: Vec<Item>,
}

impl Group {
    pub fn new(name: &str, args: &[&str]) -> Group {
        Group {
            name: name.to_string(),
            args: args.iter().map(|a| a.to_string()).collect(),
            items: Vec::new(),
        }
    }

    /// The first argument, or "" for `leakage_power ()`.
    pub fn arg(&self) -> &str {
        self.args.first().map(String::as_str).unwrap_or("")
    }

    /// The value of the first simple attribute `name`.
    pub fn attr(&self, name: &str) -> Option<&Value> {
        self.items.iter().find_map(|it| match it {
            Item::Attr(n, v) if n == name => Some(v),
            _ => None,
        })
    }

    /// The values of the first complex attribute `name`.
    pub fn complex(&self, name: &str) -> Option<&[Value]> {
        self.items.iter().find_map(|it| match it {
            Item::Complex(n, v) if n == name => Some(v.as_slice()),
            _ => None,
        })
    }

    /// Every complex attribute `name`, in order (e.g. voltage_map).
    pub fn complexes<'a, 'n>(
        &'a self,
        name: &'n str,
    ) -> impl Iterator<Item = &'a [Value]> + use<'a, 'n> {
        self.items.iter().filter_map(move |it| match it {
            Item::Complex(n, v) if n == name => Some(v.as_slice()),
            _ => None,
        })
    }

    /// Every nested group `name`, in order.
    pub fn groups<'a, 'n>(
        &'a self,
        name: &'n str,
    ) -> impl Iterator<Item = &'a Group> + use<'a, 'n> {
        self.items.iter().filter_map(move |it| match it {
            Item::Group(g) if g.name == name => Some(g),
            _ => None,
        })
    }

    /// The first nested group `name` whose first argument is `arg`.
    pub fn group(&self, name: &str, arg: &str) -> Option<&Group> {
        self.groups(name).find(|g| g.arg() == arg)
    }

    pub fn push_attr(&mut self, name: &str, value: Value) {
        self.items.push(Item::Attr(name.to_string(), value));
    }

    pub fn push_complex(&mut self, name: &str, values: Vec<Value>) {
        self.items.push(Item::Complex(name.to_string(), values));
    }

    pub fn push_group(&mut self, group: Group) {
        self.items.push(Item::Group(group));
    }
}

/// Significant digits of every number written to Liberty. The tightest
/// comparison of written Liberty numbers in the project is 1e-6 relative
/// (the written table indexes against the direct run's grid in
/// validate::same_grid, and max_capacitance in the entries gate's
/// PROJECT_TOLERANCES); 7 digits round by at most 5e-7 relative, inside it,
/// where 6 would round by up to 5e-6. The kit's grids have at most 6
/// significant digits, so they are written back exactly.
pub const SIGNIFICANT_DIGITS: usize = 7;

/// A number rounded to SIGNIFICANT_DIGITS, in its shortest text (so 25 is
/// `25` and 0.12247399999999999 is `0.122474`); exponent form only where
/// plain decimals would run long. Small and negative values keep their
/// digits: the count is of significant digits, not of decimal places.
pub fn format_number(x: f64) -> String {
    if x == 0.0 {
        // -0 too: no sign on a zero.
        return "0".to_string();
    }
    // The exponent form rounds to the digits wanted. Reading it back would
    // give the f64 nearest to that decimal, whose shortest text is the
    // decimal itself with its trailing zeros dropped (two decimals of 7
    // significant digits are never one f64 apart, for normal numbers), so
    // the text is laid out here from the rounded digits, without a parse
    // and a second format: the numbers of a written library go through
    // here by the hundred thousand. Numbers that are not finite, or so
    // small that an f64 holds fewer digits than that, take the round trip
    // (format_number_round_trip), which this equals everywhere else.
    if !x.is_finite() || x.abs() < 1e-290 {
        return format_number_round_trip(x);
    }
    let (all, exp) = match rounded_digits(x.abs()) {
        Some(d) => d,
        None => {
            let text = format!("{:.*e}", SIGNIFICANT_DIGITS - 1, x);
            let Some((mantissa, exp)) = text.split_once('e') else { return format_number_round_trip(x) };
            let Ok(exp) = exp.parse::<i32>() else { return format_number_round_trip(x) };
            (mantissa.chars().filter(char::is_ascii_digit).collect(), exp)
        }
    };
    let sign = if x < 0.0 { "-" } else { "" };
    let digits = all.trim_end_matches('0');
    let mut out = String::with_capacity(24);
    out.push_str(sign);
    // Display's plain decimals for 1e-4 <= |r| < 1e15, its exponent form
    // (`{:e}`) elsewhere; the rounded decimal's exponent tells which, as
    // the f64 nearest to it would.
    if (-4..15).contains(&exp) {
        let point = exp + 1;
        if point <= 0 {
            out.push_str("0.");
            out.extend(std::iter::repeat_n('0', (-point) as usize));
            out.push_str(digits);
        } else if point as usize >= digits.len() {
            out.push_str(digits);
            out.extend(std::iter::repeat_n('0', point as usize - digits.len()));
        } else {
            out.push_str(&digits[..point as usize]);
            out.push('.');
            out.push_str(&digits[point as usize..]);
        }
    } else {
        out.push_str(&digits[..1]);
        if digits.len() > 1 {
            out.push('.');
            out.push_str(&digits[1..]);
        }
        let _ = write!(out, "e{exp}");
    }
    out
}

/// The SIGNIFICANT_DIGITS digits of a positive normal x rounded to them,
/// and the decimal exponent of the first, as `{:.6e}` gives them, without
/// its exact arithmetic: x scaled by a power of ten (exact up to 1e22, one
/// or two roundings of the f64, far below a thousandth of the last digit)
/// and rounded. None where the scaled value lies within a thousandth of a
/// tie, or the scale is out of reach: the caller formats those exactly.
fn rounded_digits(x: f64) -> Option<(String, i32)> {
    const POW: [f64; 23] = [1e0, 1e1, 1e2, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9, 1e10, 1e11, 1e12, 1e13, 1e14, 1e15, 1e16, 1e17, 1e18, 1e19, 1e20, 1e21, 1e22];
    let lo = 10f64.powi(SIGNIFICANT_DIGITS as i32 - 1);
    let hi = lo * 10.0;
    let mut e = x.log10().floor() as i32;
    for _ in 0..3 {
        // m = x * 10^(digits - 1 - e), in [lo, hi) when e is right.
        let k = SIGNIFICANT_DIGITS as i32 - 1 - e;
        let m = if (0..=22).contains(&k) {
            x * POW[k as usize]
        } else if (23..=44).contains(&k) {
            x * POW[22] * POW[(k - 22) as usize]
        } else if (-22..0).contains(&k) {
            x / POW[(-k) as usize]
        } else {
            return None;
        };
        if m < lo * (1.0 - 1e-12) {
            e -= 1;
            continue;
        }
        if m >= hi {
            e += 1;
            continue;
        }
        let f = m - m.floor();
        if (f - 0.5).abs() < 1e-3 {
            return None;
        }
        let n = m.round() as u64;
        return Some(if n >= hi as u64 { (format!("{}", n / 10), e + 1) } else if n < lo as u64 { return None } else { (format!("{n}"), e) });
    }
    None
}

/// format_number by its definition: the exponent form rounded to
/// SIGNIFICANT_DIGITS, read back, and the f64's shortest text.
pub fn format_number_round_trip(x: f64) -> String {
    if x == 0.0 {
        return "0".to_string();
    }
    let r: f64 = format!("{:.*e}", SIGNIFICANT_DIGITS - 1, x).parse().unwrap_or(x);
    let a = r.abs();
    if (1e-4..1e15).contains(&a) {
        format!("{r}")
    } else {
        format!("{r:e}")
    }
}

impl fmt::Display for Value {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Value::Number(x) => f.write_str(&format_number(*x)),
            Value::Str(s) => write!(f, "\"{s}\""),
            Value::Word(w) => f.write_str(w),
        }
    }
}

const INDENT: &str = "    ";

fn write_group(out: &mut impl Write, g: &Group, depth: usize) -> fmt::Result {
    let pad = INDENT.repeat(depth);
    write!(out, "{pad}{} (", g.name)?;
    for (k, a) in g.args.iter().enumerate() {
        if k > 0 {
            out.write_str(", ")?;
        }
        write!(out, "\"{a}\"")?;
    }
    out.write_str(") {\n")?;
    for it in &g.items {
        match it {
            Item::Attr(n, v) => writeln!(out, "{pad}{INDENT}{n} : {v};")?,
            Item::Complex(n, vs) => {
                write!(out, "{pad}{INDENT}{n}(")?;
                // A table's rows go one a line, joined by backslash-newline.
                let rows = n == "values" && vs.len() > 1;
                for (k, v) in vs.iter().enumerate() {
                    if k > 0 {
                        if rows {
                            write!(out, ", \\\n{pad}{INDENT}{INDENT}")?;
                        } else {
                            out.write_str(", ")?;
                        }
                    }
                    write!(out, "{v}")?;
                }
                out.write_str(");\n")?;
            }
            Item::Group(sub) => write_group(out, sub, depth + 1)?,
        }
    }
    writeln!(out, "{pad}}}")
}

/// A `/* ... */` comment block, one note per line, for the top of a written
/// Liberty file (readers skip it). A `*/` inside a note is broken up so the
/// comment cannot end early.
pub fn comment_block(notes: &[String]) -> String {
    if notes.is_empty() {
        return String::new();
    }
    let mut s = String::from("/*\n");
    for n in notes {
        for line in n.lines() {
            s.push_str(" * ");
            s.push_str(&line.replace("*/", "* /"));
            s.push('\n');
        }
    }
    s.push_str(" */\n");
    s
}

impl fmt::Display for Group {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write_group(f, self, 0)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The laid-out text is the round trip's, byte for byte: on values of
    /// every size the tables hold, on random bit patterns, and where the
    /// rounding carries across a power of ten or the ends of the plain form.
    #[test]
    fn format_number_is_its_round_trip() {
        let mut xs: Vec<f64> = vec![25.0, 0.12247399999999999, 1e-4, 9.9999995e-5, 9.999999e-5, 1e15, 999999950000000.0, 999999949999999.0, 1e-5, 1.5e20, 0.5, 0.0001234567, 123456789.0, 1.0, 10.0, 9.9999996, 0.099999996, 2.0000004e-12, -3.0516e-11, 1e-290, 2e-290, 1e300, -1e300, 0.001458831, 4.8495e-9];
        let mut s: u64 = 0x9E3779B97F4A7C15;
        for _ in 0..200_000 {
            s ^= s << 13;
            s ^= s >> 7;
            s ^= s << 17;
            let bits = f64::from_bits(s);
            if bits.is_finite() {
                xs.push(bits);
            }
            // Numbers of the sizes a library holds, 1e-18 to 1e3.
            let m = (s >> 11) as f64 / (1u64 << 53) as f64;
            xs.push((if s & 1 == 0 { 1.0 } else { -1.0 }) * 10f64.powf(-18.0 + 21.0 * m));
        }
        for x in xs {
            assert_eq!(format_number(x), format_number_round_trip(x), "{x:e}");
            assert_eq!(format_number(-x), format_number_round_trip(-x), "{:e}", -x);
        }
        for x in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY, 0.0, -0.0, 5e-324] {
            assert_eq!(format_number(x), format_number_round_trip(x));
        }
    }

    #[test]
    fn comment_block_reads_back_as_nothing() {
        let notes = vec!["variant point (a, b)".to_string(), "left out: x */ y".to_string()];
        let c = comment_block(&notes);
        assert!(c.starts_with("/*\n * variant point (a, b)\n") && c.ends_with(" */\n"), "{c}");
        assert!(!c[2..c.len() - 3].contains("*/"), "{c}");
        let g = Group::new("library", &["x"]);
        let back = crate::liberty::parse_liberty(&format!("{c}{g}"), "t").unwrap();
        assert_eq!(back.name, "library");
        assert_eq!(comment_block(&[]), "");
    }

    #[test]
    fn values_rows_are_written_one_a_line() {
        let mut g = Group::new("cell_rise", &["del_1_7_7"]);
        g.push_complex("index_1", vec![Value::Str("0.01, 0.02".into())]);
        g.push_complex(
            "values",
            vec![Value::Str("1, 2".into()), Value::Str("3, 4".into())],
        );
        let text = g.to_string();
        assert_eq!(
            text,
            "cell_rise (\"del_1_7_7\") {\n    index_1(\"0.01, 0.02\");\n    values(\"1, 2\", \\\n        \"3, 4\");\n}\n"
        );
    }

    #[test]
    fn numbers_keep_their_value_in_text() {
        // Numbers of 7 significant digits or fewer read back exactly.
        for x in [
            0.0, 1.0, -0.5, 0.0005, 0.563059, 1e-20, 1.5e-5, 25.0, 1e16, -3.25e-12, 0.0230506, 1234567.0,
        ] {
            let s = format_number(x);
            assert_eq!(s.parse::<f64>().unwrap(), x, "{s}");
        }
        assert_eq!(format_number(25.0), "25");
        assert_eq!(format_number(-0.0), "0");
        assert_eq!(format_number(1e-20), "1e-20");
    }

    /// 7 significant digits, whatever the size or sign: the float noise of
    /// a unit conversion goes, the digits of small and negative values stay.
    #[test]
    fn numbers_are_written_with_seven_significant_digits() {
        for (x, text) in [
            (0.12247399999999999, "0.122474"),
            (0.122474e-9 / 1e-9, "0.122474"),
            (1.2345678, "1.234568"),
            (-1.2345678, "-1.234568"),
            (0.00012345678, "0.0001234568"),
            (1.2345678e-5, "1.234568e-5"),
            (-9.87654321e-14, "-9.876543e-14"),
            (3.0000004e-15, "3e-15"),
            (3.0000005e-15, "3.000001e-15"),
            (1.8, "1.8"),
            (100.0, "100"),
            (25.0, "25"),
            (123456789.0, "123456800"),
            (1e16, "1e16"),
        ] {
            assert_eq!(format_number(x), text, "{x:e}");
        }
        // The rounding stays inside the tightest comparison of written
        // numbers (1e-6 relative), over many mantissas and exponents.
        let mut x = 1.0000004999e-18;
        while x < 1e18 {
            for v in [x, -x] {
                let back: f64 = format_number(v).parse().unwrap();
                assert!(((back - v) / v).abs() <= 5.0000001e-7, "{v:e} -> {back:e}");
            }
            x *= 1.37731;
        }
    }

    #[test]
    fn accessors_find_first_of_a_name() {
        let mut g = Group::new("library", &["x"]);
        g.push_attr("time_unit", Value::Str("1ns".into()));
        g.push_attr("time_unit", Value::Str("1ps".into()));
        g.push_complex(
            "voltage_map",
            vec![Value::Str("VPWR".into()), Value::Number(1.8)],
        );
        g.push_complex(
            "voltage_map",
            vec![Value::Str("VGND".into()), Value::Number(0.0)],
        );
        g.push_group(Group::new("cell", &["a"]));
        g.push_group(Group::new("cell", &["b"]));
        assert_eq!(g.attr("time_unit").and_then(Value::as_str), Some("1ns"));
        assert_eq!(g.complexes("voltage_map").count(), 2);
        assert_eq!(g.group("cell", "b").map(|c| c.arg()), Some("b"));
        assert!(g.group("cell", "c").is_none());
        assert_eq!(Group::new("leakage_power", &[]).arg(), "");
    }
}
