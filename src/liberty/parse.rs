//! A nom 7 reader for Liberty text into the generic tree.
//!
//! The grammar is small: a statement is a name followed by `: value ;`
//! (simple attribute), `( list ) ;` (complex attribute) or `( list ) { ... }`
//! (group). Blanks, `/* */` and `//` comments and backslash-newline
//! continuations separate tokens. Once a statement's name and its first
//! punctuation are read the statement is committed (`cut`), so an error
//! points at the spot that broke, with the line and what was expected.
use std::borrow::Cow;
use std::path::Path;

use nom::{
    bytes::complete::take_while1,
    character::complete::char,
    combinator::{cut, map},
    error::{context, ContextError, ErrorKind, ParseError},
    multi::separated_list0,
    sequence::{pair, preceded, terminated, tuple},
    Err, IResult,
};

use super::ast::{Group, Item, Value};
use super::error::LibertyError;

/// A parse failure: where it happened, what was expected there, and the
/// enclosing statements (innermost first).
#[derive(Debug)]
pub struct PErr<'a> {
    at: &'a str,
    expected: Cow<'static, str>,
    has_context: bool,
    trail: Vec<String>,
}

impl<'a> PErr<'a> {
    fn new(at: &'a str, expected: impl Into<Cow<'static, str>>) -> PErr<'a> {
        PErr {
            at,
            expected: expected.into(),
            has_context: true,
            trail: Vec::new(),
        }
    }

    fn inside(mut self, what: String) -> PErr<'a> {
        self.trail.push(what);
        self
    }
}

impl<'a> ParseError<&'a str> for PErr<'a> {
    fn from_error_kind(at: &'a str, kind: ErrorKind) -> Self {
        PErr {
            at,
            expected: Cow::Owned(kind.description().to_string()),
            has_context: false,
            trail: Vec::new(),
        }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }

    fn from_char(at: &'a str, c: char) -> Self {
        let expected = match c {
            ';' => "';'",
            ':' => "':'",
            ',' => "','",
            '(' => "'('",
            ')' => "')'",
            '{' => "'{'",
            '}' => "'}'",
            '"' => "'\"'",
            _ => "a punctuation character",
        };
        PErr {
            at,
            expected: Cow::Borrowed(expected),
            has_context: false,
            trail: Vec::new(),
        }
    }

    /// Of two failed alternatives, the one that got further explains more.
    fn or(self, other: Self) -> Self {
        if other.at.len() < self.at.len() {
            other
        } else {
            self
        }
    }
}

impl<'a> ContextError<&'a str> for PErr<'a> {
    /// The innermost context says what was expected; outer ones are kept as
    /// the trail.
    fn add_context(_: &'a str, ctx: &'static str, mut other: Self) -> Self {
        if other.has_context {
            other.trail.push(ctx.to_string());
        } else {
            other.expected = Cow::Borrowed(ctx);
            other.has_context = true;
        }
        other
    }
}

type Res<'a, T> = IResult<&'a str, T, PErr<'a>>;

fn fail<'a, T>(at: &'a str, expected: impl Into<Cow<'static, str>>) -> Res<'a, T> {
    Err(Err::Failure(PErr::new(at, expected)))
}

/// A recoverable error; an enclosing `context` may restate what was expected.
fn backtrack<'a, T>(at: &'a str, expected: &'static str) -> Res<'a, T> {
    Err(Err::Error(PErr {
        has_context: false,
        ..PErr::new(at, expected)
    }))
}

/// Length of a backslash-newline continuation at the start of `b` (which
/// begins with '\'), trailing blanks before the newline allowed.
fn continuation(b: &[u8]) -> Option<usize> {
    let mut k = 1;
    while k < b.len() && matches!(b[k], b' ' | b'\t' | b'\r') {
        k += 1;
    }
    (k < b.len() && b[k] == b'\n').then_some(k + 1)
}

/// Skips blanks, newlines, comments and continuations. Never fails except on
/// a `/*` comment that is not closed.
pub fn ws(i: &str) -> Res<'_, ()> {
    let b = i.as_bytes();
    let mut k = 0;
    while k < b.len() {
        match b[k] {
            b' ' | b'\t' | b'\r' | b'\n' | 0x0c => k += 1,
            b'/' if b.get(k + 1) == Some(&b'*') => match i[k + 2..].find("*/") {
                Some(e) => k += 2 + e + 2,
                None => return fail(&i[k..], "'*/' closing the comment opened here"),
            },
            b'/' if b.get(k + 1) == Some(&b'/') => {
                k = i[k..].find('\n').map_or(b.len(), |e| k + e);
            }
            b'\\' => match continuation(&b[k..]) {
                Some(n) => k += n,
                None => break,
            },
            _ => break,
        }
    }
    Ok((&i[k..], ()))
}

/// A statement name: `cell`, `index_1`, `slew_lower_threshold_pct_rise`.
pub fn ident(i: &str) -> Res<'_, &str> {
    context(
        "an attribute or group name",
        take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.'),
    )(i)
}

/// A double-quoted string, returned without its quotes. A backslash-newline
/// inside is a continuation and is dropped; other escapes are kept as
/// written. A raw newline before the closing quote is an error.
pub fn quoted(i: &str) -> Res<'_, String> {
    let Some(body) = i.strip_prefix('"') else {
        return backtrack(i, "'\"'");
    };
    let b = body.as_bytes();
    let mut out = String::new();
    let (mut start, mut k) = (0, 0);
    while k < b.len() {
        match b[k] {
            b'"' => {
                out.push_str(&body[start..k]);
                return Ok((&body[k + 1..], out));
            }
            b'\n' => break,
            b'\\' => match continuation(&b[k..]) {
                Some(n) => {
                    out.push_str(&body[start..k]);
                    k += n;
                    start = k;
                }
                // Keep `\x` as written; step over an ASCII x so `\"` does
                // not close the string.
                None if b.get(k + 1).is_some_and(|c| c.is_ascii()) => k += 2,
                None => k += 1,
            },
            _ => k += 1,
        }
    }
    fail(
        i,
        "'\"' closing the string on its line (unterminated string)",
    )
}

/// A bare token up to the end of the statement (or a byte in `stop`), with
/// trailing blanks trimmed.
fn bare<'a>(i: &'a str, stop: &[u8]) -> Res<'a, &'a str> {
    let b = i.as_bytes();
    let mut k = 0;
    while k < b.len() {
        let c = b[k];
        if matches!(c, b'\n' | b'\r' | b'"' | b'\\' | b'{' | b'}' | b';') || stop.contains(&c) {
            break;
        }
        if c == b'/' && matches!(b.get(k + 1), Some(b'*') | Some(b'/')) {
            break;
        }
        k += 1;
    }
    let tok = i[..k].trim_end();
    if tok.is_empty() {
        return backtrack(i, "a value");
    }
    Ok((&i[tok.len()..], tok))
}

/// A bare token is a number when all of it reads as one.
pub fn classify(tok: &str) -> Value {
    let b = tok.as_bytes();
    let numeric = matches!(b.first(), Some(c) if c.is_ascii_digit() || matches!(c, b'+' | b'-' | b'.'))
        && b.iter()
            .all(|c| c.is_ascii_digit() || matches!(c, b'+' | b'-' | b'.' | b'e' | b'E'));
    match tok.parse::<f64>() {
        Ok(x) if numeric && x.is_finite() => Value::Number(x),
        _ => Value::Word(tok.to_string()),
    }
}

/// The value of a simple attribute: a quoted string or a bare token.
pub fn attr_value(i: &str) -> Res<'_, Value> {
    if i.starts_with('"') {
        map(quoted, Value::Str)(i)
    } else {
        map(|i| bare(i, b""), classify)(i)
    }
}

/// `;` closing a statement. On failure it points at the end of the
/// statement, not at the next line's token, so the line reported is the one
/// that lacks it.
pub fn semicolon(i: &str) -> Res<'_, ()> {
    let (j, _) = ws(i)?;
    match j.strip_prefix(';') {
        Some(r) => Ok((r, ())),
        None => backtrack(i, "';' at the end of the statement"),
    }
}

/// The part of `name : value ;` after the name.
pub fn simple_tail(i: &str) -> Res<'_, Value> {
    preceded(
        pair(char(':'), ws),
        cut(terminated(
            context("a value after ':'", attr_value),
            semicolon,
        )),
    )(i)
}

/// One entry of a parenthesised list, as written.
#[derive(Debug, PartialEq)]
pub enum Raw<'a> {
    Quoted(String),
    Bare(&'a str),
}

fn list_item(i: &str) -> Res<'_, Raw<'_>> {
    if i.starts_with('"') {
        map(quoted, Raw::Quoted)(i)
    } else {
        map(|i| bare(i, b",()"), Raw::Bare)(i)
    }
}

/// `( a, "b", ... )`, possibly empty.
pub fn paren_list(i: &str) -> Res<'_, Vec<Raw<'_>>> {
    preceded(
        pair(char('('), ws),
        cut(terminated(
            separated_list0(tuple((ws, char(','), ws)), list_item),
            context("',' or ')' in the list", pair(ws, char(')'))),
        )),
    )(i)
}

/// `{ statement* }`; `on_item` sees where each statement starts.
fn group_body<'a>(i: &'a str, on_item: &mut dyn FnMut(&'a str)) -> Res<'a, Vec<Item>> {
    let (mut i, _) = pair(char('{'), ws)(i)?;
    let mut items = Vec::new();
    loop {
        if let Some(r) = i.strip_prefix('}') {
            return Ok((r, items));
        }
        if i.is_empty() {
            return fail(i, "'}' closing the group");
        }
        on_item(i);
        let (r, it) = cut(statement)(i)?;
        let (r, _) = ws(r)?;
        items.push(it);
        i = r;
    }
}

/// The part of a complex attribute or group after its name.
fn paren_tail<'a>(name: &str, i: &'a str, on_item: &mut dyn FnMut(&'a str)) -> Res<'a, Item> {
    let (i, list) =
        paren_list(i).map_err(|e| e.map(|pe| pe.inside(format!("the list of `{name}`"))))?;
    let (j, _) = ws(i)?;
    if j.starts_with('{') {
        let args: Vec<String> = list
            .into_iter()
            .map(|r| match r {
                Raw::Quoted(s) => s,
                Raw::Bare(s) => s.to_string(),
            })
            .collect();
        let what = format!("group `{name} ({})`", args.join(", "));
        let (r, items) = group_body(j, on_item).map_err(|e| e.map(|pe| pe.inside(what)))?;
        Ok((
            r,
            Item::Group(Group {
                name: name.to_string(),
                args,
                items,
            }),
        ))
    } else {
        let values = list
            .into_iter()
            .map(|r| match r {
                Raw::Quoted(s) => Value::Str(s),
                Raw::Bare(s) => classify(s),
            })
            .collect();
        let (r, _) = cut(context("';' or '{' after the list", semicolon))(i)
            .map_err(|e| e.map(|pe| pe.inside(format!("attribute `{name}`"))))?;
        Ok((r, Item::Complex(name.to_string(), values)))
    }
}

fn statement_with<'a>(i: &'a str, on_item: &mut dyn FnMut(&'a str)) -> Res<'a, Item> {
    let (i, name) = ident(i)?;
    let (i, _) = ws(i)?;
    match i.as_bytes().first() {
        Some(b':') => map(simple_tail, |v| Item::Attr(name.to_string(), v))(i)
            .map_err(|e| e.map(|pe| pe.inside(format!("attribute `{name}`")))),
        Some(b'(') => paren_tail(name, i, on_item),
        _ => fail(i, format!("':' or '(' after `{name}`")),
    }
}

/// One statement: simple attribute, complex attribute or group.
pub fn statement(i: &str) -> Res<'_, Item> {
    statement_with(i, &mut |_| {})
}

/// The whole text: one top-level group, usually `library (...) { }`. Also
/// returns where each of its statements starts.
fn top(i: &str) -> Res<'_, (Group, Vec<&str>)> {
    let mut starts = Vec::new();
    let (i, _) = ws(i)?;
    let (i, name) = cut(context(
        "a top-level group such as `library (name) {`",
        ident,
    ))(i)?;
    let (i, _) = ws(i)?;
    if !i.starts_with('(') {
        return fail(
            i,
            format!("'(' after `{name}` (the top level must be a group)"),
        );
    }
    let (i, item) = paren_tail(name, i, &mut |s| starts.push(s))?;
    let Item::Group(g) = item else {
        return fail(i, "'{' opening the top-level group");
    };
    let (i, _) = ws(i)?;
    if !i.is_empty() {
        return fail(i, "end of input after the top-level group");
    }
    Ok((i, (g, starts)))
}

fn line_of(text: &str, at: &str) -> usize {
    let off = text.len() - at.len();
    1 + text.as_bytes()[..off]
        .iter()
        .filter(|&&b| b == b'\n')
        .count()
}

fn render(text: &str, label: &str, e: PErr<'_>) -> LibertyError {
    let rest = e.at.trim_start();
    let found = match rest.lines().next() {
        None => "end of input".to_string(),
        Some(l) => {
            let l: String = l.chars().take(40).collect();
            format!("`{}`", l.trim_end())
        }
    };
    let mut message = format!("expected {}, found {}", e.expected, found);
    for t in &e.trail {
        message.push_str(" in ");
        message.push_str(t);
    }
    LibertyError::new(label, message).at_line(line_of(text, e.at))
}

/// Parses Liberty text; also returns the line of each statement of the
/// top-level group, so the typed layer can point at a header attribute.
pub(crate) fn parse_with_lines(
    text: &str,
    label: &str,
) -> Result<(Group, Vec<usize>), LibertyError> {
    match top(text) {
        Ok((_, (g, starts))) => {
            // Count newlines once, walking the statement starts in order.
            let mut lines = Vec::with_capacity(starts.len());
            let (mut off, mut line) = (0usize, 1usize);
            for s in starts {
                let o = text.len() - s.len();
                line += text.as_bytes()[off..o]
                    .iter()
                    .filter(|&&b| b == b'\n')
                    .count();
                off = o;
                lines.push(line);
            }
            Ok((g, lines))
        }
        Err(Err::Error(e)) | Err(Err::Failure(e)) => Err(render(text, label, e)),
        Err(Err::Incomplete(_)) => Err(LibertyError::new(label, "incomplete input")),
    }
}

/// Parses Liberty text; `label` names the input in errors (e.g. its path).
pub fn parse_liberty(text: &str, label: &str) -> Result<Group, LibertyError> {
    parse_with_lines(text, label).map(|(g, _)| g)
}

/// Reads and parses a Liberty file; errors name the path.
pub fn read_liberty(path: &Path) -> Result<Group, LibertyError> {
    let label = path.display().to_string();
    let text = std::fs::read_to_string(path)
        .map_err(|e| LibertyError::new(&label, format!("cannot read: {e}")))?;
    parse_liberty(&text, &label)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn s(x: &str) -> Value {
        Value::Str(x.to_string())
    }

    /// The failure a parser returns, as (remaining input, expected).
    fn failure<T: std::fmt::Debug>(r: Res<'_, T>) -> (String, String) {
        match r {
            Err(Err::Failure(e)) | Err(Err::Error(e)) => (e.at.to_string(), e.expected.to_string()),
            other => panic!("expected a failure, got {other:?}"),
        }
    }

    #[test]
    fn ws_skips_comments_and_continuations() {
        assert_eq!(ws("  /* a\n b */ // c\n \\\n  x").unwrap().0, "x");
        assert_eq!(ws("\\  \r\n;").unwrap().0, ";");
        // A backslash not before a newline is not blank.
        assert_eq!(ws(" \\x").unwrap().0, "\\x");
        assert_eq!(ws("").unwrap().0, "");
        let (at, exp) = failure(ws("  /* open"));
        assert_eq!(at, "/* open");
        assert!(exp.contains("*/"), "{exp}");
    }

    #[test]
    fn ident_reads_names() {
        assert_eq!(
            ident("slew_lower_threshold_pct_rise : 20;").unwrap(),
            (" : 20;", "slew_lower_threshold_pct_rise")
        );
        let (_, exp) = failure(ident(": 20;"));
        assert_eq!(exp, "an attribute or group name");
    }

    #[test]
    fn quoted_strings() {
        assert_eq!(quoted("\"1ns\";").unwrap(), (";", "1ns".to_string()));
        assert_eq!(
            quoted("\"a, \\\n   b\")").unwrap(),
            (")", "a,    b".to_string())
        );
        assert_eq!(quoted("\"x\\\"y\" ").unwrap(), (" ", "x\\\"y".to_string()));
        assert_eq!(quoted("\"\"").unwrap(), ("", String::new()));
        // Not a string: a recoverable error, so alternatives may be tried.
        assert!(matches!(quoted("1ns"), Err(Err::Error(_))));
        // Unterminated, on one line or at the end of input: a hard failure
        // that points at the opening quote.
        let (at, exp) = failure(quoted("\"1ns;\nvoltage_unit : \"1V\";"));
        assert!(at.starts_with("\"1ns;"));
        assert!(exp.contains("unterminated"));
        assert!(matches!(quoted("\"abc"), Err(Err::Failure(_))));
    }

    #[test]
    fn bare_tokens_classify() {
        assert_eq!(classify("1.8000000000"), Value::Number(1.8));
        assert_eq!(classify("-0.5e-3"), Value::Number(-0.5e-3));
        assert_eq!(classify(".5"), Value::Number(0.5));
        assert_eq!(classify("top"), Value::Word("top".into()));
        assert_eq!(classify("1ns"), Value::Word("1ns".into()));
        assert_eq!(classify("inf"), Value::Word("inf".into()));
        assert_eq!(classify("nan"), Value::Word("nan".into()));
        assert_eq!(classify("1e999"), Value::Word("1e999".into()));
        assert_eq!(classify("-"), Value::Word("-".into()));
        assert_eq!(
            attr_value("top ;").unwrap(),
            (" ;", Value::Word("top".into()))
        );
        assert_eq!(
            attr_value("A & B /* c */;").unwrap(),
            (" /* c */;", Value::Word("A & B".into()))
        );
        let (_, exp) = failure(attr_value(";"));
        assert_eq!(exp, "a value");
    }

    #[test]
    fn semicolon_error_points_at_the_statement_end() {
        assert_eq!(semicolon(" /* x */ ;rest").unwrap().0, "rest");
        let (at, exp) = failure(semicolon("\n  next : 1;"));
        assert_eq!(at, "\n  next : 1;");
        assert!(exp.contains("';'"));
    }

    #[test]
    fn simple_attributes() {
        assert_eq!(simple_tail(": \"1ns\" ;").unwrap(), ("", s("1ns")));
        assert_eq!(simple_tail(":25.0;x").unwrap(), ("x", Value::Number(25.0)));
        let (_, exp) = failure(simple_tail(": ;"));
        assert_eq!(exp, "a value after ':'");
        let (_, exp) = failure(simple_tail(": 1.0\n b : 2;"));
        assert!(exp.contains("';'"), "{exp}");
    }

    #[test]
    fn lists() {
        assert_eq!(paren_list("()").unwrap(), ("", vec![]));
        assert_eq!(paren_list("( )").unwrap(), ("", vec![]));
        assert_eq!(
            paren_list("(def_sim_opt,library, string)").unwrap(),
            (
                "",
                vec![
                    Raw::Bare("def_sim_opt"),
                    Raw::Bare("library"),
                    Raw::Bare("string")
                ]
            )
        );
        assert_eq!(
            paren_list("(\"0.1, 0.2\", \\\n   \"0.3, 0.4\");").unwrap(),
            (
                ";",
                vec![
                    Raw::Quoted("0.1, 0.2".into()),
                    Raw::Quoted("0.3, 0.4".into())
                ]
            )
        );
        let (_, exp) = failure(paren_list("(\"a\" \"b\")"));
        assert_eq!(exp, "',' or ')' in the list");
        let (_, exp) = failure(paren_list("(a, b"));
        assert_eq!(exp, "',' or ')' in the list");
    }

    #[test]
    fn statements() {
        assert_eq!(
            statement("capacitive_load_unit(1.0000000000, \"pf\");")
                .unwrap()
                .1,
            Item::Complex(
                "capacitive_load_unit".into(),
                vec![Value::Number(1.0), s("pf")]
            )
        );
        assert_eq!(
            statement("define(def_sim_opt,library,string);").unwrap().1,
            Item::Complex(
                "define".into(),
                vec![
                    Value::Word("def_sim_opt".into()),
                    Value::Word("library".into()),
                    Value::Word("string".into())
                ]
            )
        );
        let g = statement("leakage_power () {\n value : 0.5;\n when : \"!A\";\n}")
            .unwrap()
            .1;
        assert_eq!(
            g,
            Item::Group(Group {
                name: "leakage_power".into(),
                args: vec![],
                items: vec![
                    Item::Attr("value".into(), Value::Number(0.5)),
                    Item::Attr("when".into(), s("!A"))
                ],
            })
        );
        let g = statement("pin(A) { }").unwrap().1;
        assert_eq!(
            g,
            Item::Group(Group {
                name: "pin".into(),
                args: vec!["A".into()],
                items: vec![]
            })
        );
        let (_, exp) = failure(statement("time_unit \"1ns\";"));
        assert!(exp.contains("':' or '('"), "{exp}");
        let (_, exp) = failure(statement("index_1(\"1, 2\") index_2(\"1\");"));
        assert!(exp.contains("';' or '{'"), "{exp}");
        let (_, exp) = failure(statement("cell (x) { area : 1;"));
        assert!(exp.contains("'}'"), "{exp}");
    }

    #[test]
    fn whole_library_and_errors_name_label_and_line() {
        let text = "/* head */\nlibrary (\"l\") {\n  time_unit : \"1ns\";\n  cell (\"c\") {\n    area : 1;\n  }\n}\n";
        let (g, lines) = parse_with_lines(text, "t.lib").unwrap();
        assert_eq!(g.name, "library");
        assert_eq!(g.args, vec!["l".to_string()]);
        assert_eq!(g.items.len(), 2);
        assert_eq!(lines, vec![3, 4]);

        let bad = "library (l) {\n  time_unit : \"1ns\"\n  voltage_unit : \"1V\";\n}\n";
        let e = parse_liberty(bad, "bad.lib").unwrap_err();
        assert_eq!((e.label.as_str(), e.line), ("bad.lib", Some(2)), "{e}");
        assert!(
            e.message.contains("expected ';'") && e.message.contains("time_unit"),
            "{e}"
        );

        let e =
            parse_liberty("library (l) {\n  cell (c) {\n    area : 1;\n", "open.lib").unwrap_err();
        assert!(
            e.message.contains("'}'") && e.message.contains("end of input"),
            "{e}"
        );
        assert!(e.message.contains("group `cell (c)`"), "{e}");

        let e = parse_liberty("library (l) { }\nextra : 1;\n", "x.lib").unwrap_err();
        assert_eq!(e.line, Some(2));
        assert!(
            e.message.contains("end of input after the top-level group"),
            "{e}"
        );

        let e = parse_liberty(
            "library (l) {\n cell (c) {\n  values(\"1, 2\", \\\n   \"3\" \"4\");\n }\n}\n",
            "v.lib",
        )
        .unwrap_err();
        assert_eq!(e.line, Some(4), "{e}");
        assert!(e.message.contains("',' or ')' in the list, found `\"4\");` in the list of `values` in group `cell (c)`"), "{e}");

        let e = parse_liberty("", "empty.lib").unwrap_err();
        assert!(e.message.contains("top-level group"), "{e}");
        let e = parse_liberty("time_unit : \"1ns\";", "attr.lib").unwrap_err();
        assert!(e.message.contains("top level must be a group"), "{e}");
        assert_eq!(e.to_string(), format!("attr.lib:1: {}", e.message));
    }

    #[test]
    fn written_tree_reads_back_equal() {
        let text = r#"library ("demo") {
    define(def_sim_opt,library,string);
    technology("cmos");
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_wire_load_mode : top;
    nom_voltage : 1.8000000000;
    tiny : 1e-20;
    voltage_map("VPWR", 1.8);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        index_1("1, 2");
    }
    cell ("inv") {
        leakage_power () { value : 0.0074091; when : "A"; }
        pin ("Y") {
            function : "(!A)";
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.563059");
                    values("0.019, 1.05", \
                        "0.22, 1.72");
                }
            }
        }
    }
}
"#;
        let g = parse_liberty(text, "demo").unwrap();
        let written = g.to_string();
        assert!(
            written.contains("values(\"0.019, 1.05\", \\\n"),
            "{written}"
        );
        assert!(written.contains("index_1(\"0.01, 1.5\");"), "{written}");
        let back = parse_liberty(&written, "written").unwrap();
        assert_eq!(back, g);
        // The writer is stable: a second pass gives the same text.
        assert_eq!(back.to_string(), written);
    }

    #[test]
    fn built_tree_round_trips() {
        let mut lib = Group::new("library", &["built"]);
        lib.push_attr("nom_temperature", Value::Number(-40.0));
        lib.push_attr("mode", Value::Word("top".into()));
        lib.push_complex("voltage_map", vec![s("VGND"), Value::Number(0.0)]);
        let mut cell = Group::new("cell", &["c"]);
        cell.push_attr("area", Value::Number(3.5e-13));
        let mut t = Group::new("rise_power", &["power_outputs_1"]);
        t.push_complex("values", vec![s("1, 2"), s("3, 4"), s("5, 6")]);
        cell.push_group(t);
        cell.push_group(Group::new("leakage_power", &[]));
        lib.push_group(cell);
        assert_eq!(parse_liberty(&lib.to_string(), "built").unwrap(), lib);
    }
}
