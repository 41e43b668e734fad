//! Power-pin checks run on every Liberty the project writes.
//!
//! OpenSTA reads a library with these faults without a word, and then
//! attributes power to the wrong supply or to none; so they are caught here.
use nom::{
    branch::alt,
    bytes::complete::take_while1,
    character::complete::{char, one_of, space0},
    combinator::{all_consuming, map, opt, recognize},
    multi::{many0, many0_count},
    sequence::{delimited, pair, preceded, terminated, tuple},
    IResult,
};

use super::ast::{Group, Value};

/// Every power-pin problem of the library, one line each naming the cell
/// and pin. An empty list is a pass.
pub fn check_power_pins(lib: &Group) -> Vec<String> {
    let mut out = Vec::new();
    let maps: Vec<&str> = lib
        .complexes("voltage_map")
        .filter_map(|v| v.first().and_then(Value::as_str))
        .collect();
    if maps.is_empty() {
        out.push(format!("library `{}`: no voltage_map", lib.arg()));
    }
    for cell in lib.groups("cell") {
        check_cell(cell, &maps, &mut out);
    }
    out
}

fn text<'a>(g: &'a Group, attr: &str) -> Option<&'a str> {
    g.attr(attr).and_then(Value::as_str)
}

fn check_cell(cell: &Group, maps: &[&str], out: &mut Vec<String>) {
    let name = cell.arg();
    let pg: Vec<(&str, Option<&str>)> = cell
        .groups("pg_pin")
        .map(|p| (p.arg(), text(p, "pg_type")))
        .collect();
    for p in cell.groups("pg_pin") {
        match text(p, "voltage_name") {
            None => out.push(format!(
                "cell `{name}` pg_pin `{}`: no voltage_name",
                p.arg()
            )),
            Some(v) if !maps.contains(&v) => out.push(format!(
                "cell `{name}` pg_pin `{}`: voltage_name `{v}` is not a voltage_map of the library",
                p.arg()
            )),
            Some(_) => {}
        }
    }
    let is_pg = |n: &str| pg.iter().any(|(p, _)| *p == n);
    let has_type = |n: &str, t: &str| pg.iter().any(|(p, ty)| *p == n && *ty == Some(t));

    // Sequential cells may condition leakage on their outputs (the kit's
    // dlxtp_1 uses Q); combinational cells only on inputs.
    let sequential = ["ff", "latch", "statetable"]
        .iter()
        .any(|g| cell.groups(g).next().is_some());
    let mut when_pins: Vec<&str> = Vec::new();
    for p in cell.groups("pin") {
        let dir = text(p, "direction");
        if matches!(dir, Some("input") | Some("inout")) || sequential {
            when_pins.extend(p.args.iter().map(String::as_str));
        }
    }

    for p in cell.groups("pin") {
        let pin = p.args.join(", ");
        for (attr, ty) in [
            ("related_power_pin", "primary_power"),
            ("related_ground_pin", "primary_ground"),
        ] {
            match text(p, attr) {
                None if !pg.is_empty() => out.push(format!("cell `{name}` pin `{pin}`: no {attr}")),
                None => {}
                Some(v) if !has_type(v, ty) => out.push(format!(
                    "cell `{name}` pin `{pin}`: {attr} `{v}` is not a {ty} pg_pin of the cell"
                )),
                Some(_) => {}
            }
        }
        for (k, ip) in p.groups("internal_power").enumerate() {
            if let Some(v) = text(ip, "related_pg_pin") {
                if !is_pg(v) {
                    out.push(format!("cell `{name}` pin `{pin}` internal_power #{}: related_pg_pin `{v}` is not a pg_pin of the cell", k + 1));
                }
            }
        }
    }

    let leaks: Vec<&Group> = cell.groups("leakage_power").collect();
    for (k, l) in leaks.iter().enumerate() {
        let at = format!("cell `{name}` leakage_power #{}", k + 1);
        if let Some(v) = text(l, "related_pg_pin") {
            if !is_pg(v) {
                out.push(format!(
                    "{at}: related_pg_pin `{v}` is not a pg_pin of the cell"
                ));
            }
        }
        match l.attr("when") {
            None if leaks.len() > 1 => out.push(format!(
                "{at}: no when, in a cell with {} leakage_power groups",
                leaks.len()
            )),
            None => {}
            Some(Value::Str(w) | Value::Word(w)) => match when_names(w) {
                None => out.push(format!("{at}: when \"{w}\" is not a boolean expression")),
                Some(names) => {
                    for n in names.iter().filter(|n| !when_pins.contains(n)) {
                        let kind = if sequential { "a pin" } else { "an input pin" };
                        out.push(format!(
                            "{at}: when \"{w}\" names `{n}`, not {kind} of the cell"
                        ));
                    }
                }
            },
            Some(v) => out.push(format!("{at}: when {v} is not a boolean expression")),
        }
    }
}

type Res<'a, T> = IResult<&'a str, T>;

fn tok<'a, T>(p: impl FnMut(&'a str) -> Res<'a, T>) -> impl FnMut(&'a str) -> Res<'a, T> {
    delimited(space0, p, space0)
}

fn pin_name(i: &str) -> Res<'_, &str> {
    recognize(pair(
        take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_'),
        opt(tuple((
            char('['),
            take_while1(|c: char| c.is_ascii_digit()),
            char(']'),
        ))),
    ))(i)
}

/// primary := name | ( or ) ; postfix ' is a Liberty NOT.
fn primary(i: &str) -> Res<'_, Vec<&str>> {
    terminated(
        alt((
            map(tok(pin_name), |n| {
                if n == "0" || n == "1" {
                    vec![]
                } else {
                    vec![n]
                }
            }),
            delimited(tok(char('(')), or_expr, tok(char(')'))),
        )),
        many0_count(tok(char('\''))),
    )(i)
}

fn unary(i: &str) -> Res<'_, Vec<&str>> {
    preceded(many0_count(tok(char('!'))), primary)(i)
}

/// A chain of `sub` joined by any of `ops`.
fn chain<'a>(
    i: &'a str,
    ops: &'static str,
    sub: fn(&'a str) -> Res<'a, Vec<&'a str>>,
) -> Res<'a, Vec<&'a str>> {
    map(
        pair(sub, many0(preceded(tok(one_of(ops)), sub))),
        |(mut first, rest)| {
            first.extend(rest.into_iter().flatten());
            first
        },
    )(i)
}

fn xor_expr(i: &str) -> Res<'_, Vec<&str>> {
    chain(i, "^", unary)
}

fn and_expr(i: &str) -> Res<'_, Vec<&str>> {
    chain(i, "&*", xor_expr)
}

fn or_expr(i: &str) -> Res<'_, Vec<&str>> {
    chain(i, "|+", and_expr)
}

/// The pin names of a `when` expression (operators !, ', &, *, |, +, ^ and
/// parentheses), or None if it is not one.
pub fn when_names(expr: &str) -> Option<Vec<&str>> {
    all_consuming(or_expr)(expr).ok().map(|(_, names)| names)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse::parse_liberty;

    const CLEAN: &str = r#"library ("l") {
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0);
    cell ("nand2") {
        leakage_power () { value : 1; when : "!A&!B"; related_pg_pin : "VPWR"; }
        leakage_power () { value : 2; when : "(A & !B) | (!A ^ B)"; }
        pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("B") { direction : "input"; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () { related_pin : "A"; related_pg_pin : "VPWR"; }
        }
    }
}
"#;

    fn problems(from: &str, to: &str) -> Vec<String> {
        let text = CLEAN.replacen(from, to, 1);
        assert_ne!(text, CLEAN, "test edit `{from}` did not apply");
        check_power_pins(&parse_liberty(&text, "t.lib").unwrap())
    }

    fn assert_one(p: Vec<String>, words: &[&str]) {
        assert_eq!(p.len(), 1, "{p:?}");
        for w in words {
            assert!(p[0].contains(w), "`{w}` not in {p:?}");
        }
    }

    #[test]
    fn clean_library_passes() {
        assert_eq!(
            check_power_pins(&parse_liberty(CLEAN, "t.lib").unwrap()),
            Vec::<String>::new()
        );
    }

    #[test]
    fn no_voltage_map() {
        let text = CLEAN
            .replace("voltage_map(\"VPWR\", 1.8);", "")
            .replace("voltage_map(\"VGND\", 0);", "");
        let p = check_power_pins(&parse_liberty(&text, "t.lib").unwrap());
        assert!(
            p.iter().any(|m| m == "library `l`: no voltage_map"),
            "{p:?}"
        );
    }

    #[test]
    fn pg_pin_voltage_name_not_a_voltage_map() {
        assert_one(
            problems("voltage_name : \"VPWR\"", "voltage_name : \"VDD\""),
            &["cell `nand2` pg_pin `VPWR`", "`VDD` is not a voltage_map"],
        );
        assert_one(
            problems("voltage_name : \"VGND\";", ""),
            &["pg_pin `VGND`: no voltage_name"],
        );
    }

    #[test]
    fn related_power_pin_not_a_primary_power_pg_pin() {
        assert_one(
            problems(
                "related_power_pin : \"VPWR\"",
                "related_power_pin : \"VDD\"",
            ),
            &["pin `A`", "related_power_pin `VDD` is not a primary_power"],
        );
        // Names a pg_pin, but of the wrong type.
        assert_one(
            problems(
                "related_power_pin : \"VPWR\"",
                "related_power_pin : \"VGND\"",
            ),
            &["pin `A`", "related_power_pin `VGND`"],
        );
        assert_one(
            problems("related_power_pin : \"VPWR\";", ""),
            &["pin `A`: no related_power_pin"],
        );
    }

    #[test]
    fn related_ground_pin_not_a_primary_ground_pg_pin() {
        assert_one(
            problems(
                "related_ground_pin : \"VGND\"",
                "related_ground_pin : \"VSS\"",
            ),
            &[
                "pin `A`",
                "related_ground_pin `VSS` is not a primary_ground",
            ],
        );
        assert_one(
            problems(
                "related_ground_pin : \"VGND\"",
                "related_ground_pin : \"VPWR\"",
            ),
            &["pin `A`", "related_ground_pin `VPWR`"],
        );
    }

    #[test]
    fn internal_power_related_pg_pin_unknown() {
        assert_one(
            problems(
                "related_pin : \"A\"; related_pg_pin : \"VPWR\"",
                "related_pin : \"A\"; related_pg_pin : \"VDD\"",
            ),
            &[
                "cell `nand2` pin `Y` internal_power #1",
                "related_pg_pin `VDD`",
            ],
        );
    }

    #[test]
    fn leakage_related_pg_pin_unknown() {
        assert_one(
            problems(
                "related_pg_pin : \"VPWR\"; }\n        leakage",
                "related_pg_pin : \"VDD\"; }\n        leakage",
            ),
            &["leakage_power #1", "related_pg_pin `VDD`"],
        );
    }

    #[test]
    fn leakage_when_not_boolean() {
        assert_one(
            problems("\"!A&!B\"", "\"!A&&!B\""),
            &["leakage_power #1", "not a boolean expression"],
        );
        assert_one(
            problems("\"!A&!B\"", "\"(A&B\""),
            &["not a boolean expression"],
        );
        assert_one(problems("\"!A&!B\"", "\"\""), &["not a boolean expression"]);
        assert_one(
            problems("when : \"!A&!B\"", "when : 1"),
            &["not a boolean expression"],
        );
        // Names an output of a combinational cell, or no pin at all.
        assert_one(
            problems("\"!A&!B\"", "\"!A&Y\""),
            &["names `Y`, not an input pin"],
        );
        assert_one(problems("\"!A&!B\"", "\"!A&C\""), &["names `C`"]);
    }

    #[test]
    fn leakage_missing_when_among_several() {
        assert_one(
            problems("when : \"!A&!B\";", ""),
            &["leakage_power #1: no when, in a cell with 2 leakage_power groups"],
        );
        // A single leakage_power needs no when.
        let text = CLEAN
            .replacen(
                "leakage_power () { value : 2; when : \"(A & !B) | (!A ^ B)\"; }",
                "",
                1,
            )
            .replacen("when : \"!A&!B\";", "", 1);
        assert_eq!(
            check_power_pins(&parse_liberty(&text, "t.lib").unwrap()),
            Vec::<String>::new()
        );
    }

    #[test]
    fn sequential_cells_may_name_outputs() {
        let text = CLEAN.replacen("\"!A&!B\"", "\"A&Y\"", 1).replacen("pg_pin (\"VGND\")", "latch (\"IQ\",\"IQ_N\") { enable : \"A\"; data_in : \"B\"; }\n        pg_pin (\"VGND\")", 1);
        assert_eq!(
            check_power_pins(&parse_liberty(&text, "t.lib").unwrap()),
            Vec::<String>::new()
        );
        // Internal nodes are not pins.
        let text = text.replacen("\"A&Y\"", "\"A&IQ\"", 1);
        assert_one(
            check_power_pins(&parse_liberty(&text, "t.lib").unwrap()),
            &["names `IQ`, not a pin"],
        );
    }

    #[test]
    fn when_expressions() {
        assert_eq!(
            when_names("!A&!B&!C_N&D_N"),
            Some(vec!["A", "B", "C_N", "D_N"])
        );
        assert_eq!(
            when_names(" (A + B') * !(C ^ D[1]) "),
            Some(vec!["A", "B", "C", "D[1]"])
        );
        assert_eq!(when_names("A | 1"), Some(vec!["A"]));
        for bad in ["", "A B", "A &", "&A", "(A", "A)", "A && B", "A[x]"] {
            assert_eq!(when_names(bad), None, "{bad}");
        }
    }
}
