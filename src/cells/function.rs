//! Liberty's Boolean function syntax (the `function` and `when` strings):
//! operators `!` (prefix) and `'` (postfix) for NOT, `^` XOR, `&`, `*` or a
//! space for AND, `|` or `+` for OR, parentheses, and the constants 0 and 1.
//! Precedence as Liberty has it: inversion first, then XOR, then AND, then
//! OR, each left to right.
use nom::branch::alt;
use nom::bytes::complete::{tag, take_while1};
use nom::character::complete::{char, multispace0};
use nom::combinator::{all_consuming, cut, map, opt, peek, value};
use nom::error::{context, convert_error, VerboseError};
use nom::multi::many0;
use nom::sequence::{delimited, preceded, terminated};
use nom::IResult;

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Expr {
    Const(bool),
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
}

type Res<'a, T> = IResult<&'a str, T, VerboseError<&'a str>>;

fn ws<'a, T>(p: impl FnMut(&'a str) -> Res<'a, T>) -> impl FnMut(&'a str) -> Res<'a, T> {
    delimited(multispace0, p, multispace0)
}

fn ident(i: &str) -> Res<'_, Expr> {
    context(
        "pin name",
        map(take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '[' || c == ']' || c == '.'), |s: &str| match s {
            "0" => Expr::Const(false),
            "1" => Expr::Const(true),
            _ => Expr::Var(s.to_string()),
        }),
    )(i)
}

fn atom(i: &str) -> Res<'_, Expr> {
    let (i, e) = ws(alt((
        map(preceded(char('!'), cut(context("operand of !", atom))), |e| Expr::Not(Box::new(e))),
        delimited(char('('), cut(context("expression in parentheses", or_expr)), cut(context("closing parenthesis", ws(char(')'))))),
        ident,
    )))(i)?;
    // Postfix ' inverts what precedes it, any number of times.
    let (i, primes) = many0(ws(char('\'')))(i)?;
    Ok((i, primes.iter().fold(e, |e, _| Expr::Not(Box::new(e)))))
}

fn xor_expr(i: &str) -> Res<'_, Expr> {
    let (i, first) = atom(i)?;
    let (i, rest) = many0(preceded(ws(char('^')), cut(context("operand of ^", atom))))(i)?;
    Ok((i, rest.into_iter().fold(first, |a, b| Expr::Xor(Box::new(a), Box::new(b)))))
}

/// AND: `&`, `*`, or plain juxtaposition (a space between two operands).
fn and_expr(i: &str) -> Res<'_, Expr> {
    let (i, first) = xor_expr(i)?;
    let op = alt((value((), ws(alt((tag("&"), tag("*"))))), value((), peek(ws(alt((tag("!"), tag("("), take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_'))))))));
    let (i, rest) = many0(preceded(op, cut(context("operand of AND", xor_expr))))(i)?;
    Ok((i, rest.into_iter().fold(first, |a, b| Expr::And(Box::new(a), Box::new(b)))))
}

fn or_expr(i: &str) -> Res<'_, Expr> {
    let (i, first) = and_expr(i)?;
    let (i, rest) = many0(preceded(ws(alt((char('|'), char('+')))), cut(context("operand of OR", and_expr))))(i)?;
    Ok((i, rest.into_iter().fold(first, |a, b| Expr::Or(Box::new(a), Box::new(b)))))
}

impl Expr {
    /// Parse a Liberty function string; an error shows where it stopped.
    pub fn parse(s: &str) -> Result<Expr, String> {
        let r: Res<'_, Expr> = all_consuming(terminated(or_expr, opt(multispace0)))(s);
        match r {
            Ok((_, e)) => Ok(e),
            Err(nom::Err::Error(e)) | Err(nom::Err::Failure(e)) => Err(format!("cannot read Liberty function \"{s}\":\n{}", convert_error(s, e))),
            Err(nom::Err::Incomplete(_)) => Err(format!("cannot read Liberty function \"{s}\": incomplete")),
        }
    }

    /// The value with each pin given by `v`; a pin `v` does not know is an
    /// error naming it.
    pub fn eval(&self, v: &dyn Fn(&str) -> Option<bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Const(b) => *b,
            Expr::Var(n) => v(n).ok_or_else(|| format!("pin {n} of the function has no value"))?,
            Expr::Not(e) => !e.eval(v)?,
            Expr::And(a, b) => a.eval(v)? & b.eval(v)?,
            Expr::Or(a, b) => a.eval(v)? | b.eval(v)?,
            Expr::Xor(a, b) => a.eval(v)? ^ b.eval(v)?,
        })
    }

    /// The pin names the function reads, sorted, each once.
    pub fn vars(&self) -> Vec<String> {
        fn walk(e: &Expr, out: &mut Vec<String>) {
            match e {
                Expr::Const(_) => {}
                Expr::Var(n) => out.push(n.clone()),
                Expr::Not(a) => walk(a, out),
                Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                    walk(a, out);
                    walk(b, out)
                }
            }
        }
        let mut v = Vec::new();
        walk(self, &mut v);
        v.sort();
        v.dedup();
        v
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn truth(f: &str, pins: &[&str]) -> Vec<bool> {
        let e = Expr::parse(f).unwrap();
        (0..1usize << pins.len())
            .map(|k| {
                let val = |p: &str| pins.iter().position(|q| *q == p).map(|i| (k >> (pins.len() - 1 - i)) & 1 == 1);
                e.eval(&val).unwrap()
            })
            .collect()
    }

    #[test]
    fn kit_spellings_of_our_functions() {
        // Rows in binary order, first pin the most significant bit.
        assert_eq!(truth("(!A)", &["A"]), [true, false]);
        assert_eq!(truth("(!A) | (!B)", &["A", "B"]), [true, true, true, false]);
        assert_eq!(truth("(!A1&!A2) | (!B1)", &["A1", "A2", "B1"]), [true, true, true, false, true, false, true, false]);
        assert_eq!(truth("(!A&!B) | (A&B)", &["A", "B"]), [true, false, false, true]);
        assert_eq!(truth("!(A^B)", &["A", "B"]), [true, false, false, true]);
    }

    #[test]
    fn every_operator_spelling() {
        assert_eq!(truth("A' + B'", &["A", "B"]), truth("!A | !B", &["A", "B"]));
        assert_eq!(truth("A*B", &["A", "B"]), [false, false, false, true]);
        assert_eq!(truth("A B", &["A", "B"]), [false, false, false, true]);
        assert_eq!(truth("A (B)", &["A", "B"]), [false, false, false, true]);
        assert_eq!(truth("A !B", &["A", "B"]), [false, false, true, false]);
        assert_eq!(truth("(A+B)'", &["A", "B"]), [true, false, false, false]);
        assert_eq!(truth("A''", &["A"]), [false, true]);
        assert_eq!(truth("1", &["A"]), [true, true]);
        assert_eq!(truth("A & 0", &["A"]), [false, false]);
    }

    #[test]
    fn precedence_not_xor_and_or() {
        // XOR binds tighter than AND: A & B ^ C is A & (B ^ C).
        assert_eq!(truth("A & B ^ C", &["A", "B", "C"]), truth("A & (B ^ C)", &["A", "B", "C"]));
        assert_ne!(truth("A & B ^ C", &["A", "B", "C"]), truth("(A & B) ^ C", &["A", "B", "C"]));
        // AND binds tighter than OR.
        assert_eq!(truth("A | B & C", &["A", "B", "C"]), truth("A | (B & C)", &["A", "B", "C"]));
        assert_ne!(truth("A | B & C", &["A", "B", "C"]), truth("(A | B) & C", &["A", "B", "C"]));
        // ! applies to the operand only.
        assert_eq!(truth("!A & B", &["A", "B"]), [false, true, false, false]);
    }

    #[test]
    fn malformed_functions_are_errors() {
        for bad in ["", "A &", "(A | B", "A | | B", "A)", "!", "A ^", "A # B"] {
            assert!(Expr::parse(bad).is_err(), "'{bad}' parsed");
        }
        let e = Expr::parse("(A | B").unwrap_err();
        assert!(e.contains("(A | B"), "{e}");
    }

    #[test]
    fn vars_and_unknown_pins() {
        assert_eq!(Expr::parse("(!A1&!A2) | (!B1)").unwrap().vars(), ["A1", "A2", "B1"]);
        let e = Expr::parse("A & C").unwrap();
        assert!(e.eval(&|p| (p == "A").then_some(true)).unwrap_err().contains("pin C"));
    }
}
