//! The compass against the written library (the case c-compass): every
//! class of a cell of which a variant library holds a group is a row of the
//! compass, its "entries written" the groups the library holds of it
//! against those the nominal library holds; every entry the nominal library
//! holds and the variant does not is named on its own in the compass's
//! list of entries left out; a class of which the variant holds nothing has
//! no row and stands on the list of such classes.
//!
//! The entries and their classes are read from the Liberty groups alone
//! (timing_type, timing_sense, related_pin, when, the pin's direction), not
//! from the cell descriptions the compass is written from, so that the two
//! sides are named apart.
use crate::liberty::ast::Group;
use std::collections::BTreeSet;
use std::fmt::Write;

/// One entry of a library: its cell, its class (the compass's arc type) and
/// its name as the verdicts name it (validate::entry).
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct LibEntry {
    pub cell: String,
    pub class: String,
    pub entry: String,
}

/// The timing types of a latch's constraint groups, written on the
/// constrained pin: Liberty's names, the ones the verdicts use.
use crate::validate::entry::CONSTRAINT_ENTRY_TYPES as CONSTRAINT_TYPES;

fn text_attr(g: &Group, name: &str) -> Option<String> {
    g.attr(name).and_then(|v| v.as_str()).map(|s| s.trim().to_string())
}

/// "R" or "R when W" for a group of related pin R and condition W.
fn arc_label(pin: &str, g: &Group, cell: &str, what: &str) -> Result<String, String> {
    let r = text_attr(g, "related_pin").ok_or_else(|| format!("cell {cell} pin {pin}: a {what} group without related_pin"))?;
    Ok(match text_attr(g, "when") {
        Some(w) => format!("{r} when {w}"),
        None => r,
    })
}

/// Every entry the library holds, cell by cell, read from its groups. A
/// group that names no entry (a leakage_power or input-pin internal_power
/// group without `when`, an arc group without related_pin, a timing group
/// of a type the compass has no class for) is an error, not a skip.
pub fn library_entries(lib: &Group) -> Result<Vec<LibEntry>, String> {
    let mut out = Vec::new();
    for cell in lib.groups("cell") {
        let c = cell.arg().to_string();
        let push = |out: &mut Vec<LibEntry>, class: String, entry: String| out.push(LibEntry { cell: c.clone(), class, entry });
        for g in cell.groups("leakage_power") {
            let w = text_attr(g, "when").ok_or_else(|| format!("cell {c}: a leakage_power group without when"))?;
            push(&mut out, "leakage_power (per state)".into(), format!("leakage when {w}"));
        }
        for pin in cell.groups("pin") {
            let p = pin.arg();
            let dir = text_attr(pin, "direction").ok_or_else(|| format!("cell {c} pin {p}: no direction"))?;
            match dir.as_str() {
                "input" => {
                    if pin.attr("capacitance").is_some() {
                        push(&mut out, "pin capacitance".into(), format!("pin {p} capacitance"));
                    }
                    for g in pin.groups("internal_power") {
                        let w = text_attr(g, "when").ok_or_else(|| format!("cell {c} pin {p}: an input-pin internal_power group without when"))?;
                        push(&mut out, "internal_power (input pin, per holding vector)".into(), format!("pin {p} when {w} internal_power"));
                    }
                    for g in pin.groups("timing") {
                        let t = text_attr(g, "timing_type").unwrap_or_default();
                        if !CONSTRAINT_TYPES.contains(&t.as_str()) {
                            return Err(format!("cell {c} input pin {p}: a timing group of type '{t}', which the compass has no class for"));
                        }
                        push(&mut out, format!("timing {t}"), format!("constraint {p} {t}"));
                    }
                }
                "output" => {
                    for g in pin.groups("timing") {
                        let t = text_attr(g, "timing_type").unwrap_or_else(|| "combinational".into());
                        if CONSTRAINT_TYPES.contains(&t.as_str()) {
                            return Err(format!("cell {c} output pin {p}: a {t} group on an output"));
                        }
                        let sense = text_attr(g, "timing_sense").ok_or_else(|| format!("cell {c} pin {p}: a timing group without timing_sense"))?;
                        push(&mut out, format!("timing {t} {sense}"), format!("arc {} timing", arc_label(p, g, &c, "timing")?));
                    }
                    for g in pin.groups("internal_power") {
                        push(&mut out, "internal_power (output, per arc)".into(), format!("arc {} internal_power", arc_label(p, g, &c, "internal_power")?));
                    }
                }
                d => return Err(format!("cell {c} pin {p}: direction '{d}', which the compass has no class for")),
            }
        }
    }
    let mut seen = BTreeSet::new();
    for e in &out {
        if !seen.insert((&e.cell, &e.entry)) {
            return Err(format!("cell {}: entry {} is written twice", e.cell, e.entry));
        }
    }
    Ok(out)
}

/// What the compass says of the cells' Liberty classes.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct CompassClaims {
    /// (cell, class, written, of all).
    pub rows: Vec<(String, String, usize, usize)>,
    /// (cell, class, entry) left out.
    pub left: Vec<(String, String, String)>,
    /// (cell, class, of all) with no entry written.
    pub none_written: Vec<(String, String, usize)>,
}

pub const LEFT_HEADING: &str = "Entries left out of the written library and of the compass's figures";
pub const NONE_HEADING: &str = "Classes of which no entry is written";

/// "W of N".
fn of(s: &str) -> Option<(usize, usize)> {
    let (w, n) = s.trim().split_once(" of ")?;
    Some((w.trim().parse().ok()?, n.trim().parse().ok()?))
}

/// Read the compass's table rows and its two lists. A missing heading or
/// a line of a list that does not parse is an error.
pub fn parse_compass(text: &str) -> Result<CompassClaims, String> {
    let mut c = CompassClaims::default();
    let lines: Vec<&str> = text.lines().collect();
    let mut in_table = false;
    for l in &lines {
        if l.starts_with("| cell | arc type |") {
            in_table = true;
            continue;
        }
        if in_table {
            if l.starts_with("|---") {
                continue;
            }
            if !l.starts_with("| ") {
                break;
            }
            let f: Vec<&str> = l.trim().trim_matches('|').split(" | ").map(str::trim).collect();
            if f.len() != 9 {
                return Err(format!("compass row of {} fields, not 9: {l}", f.len()));
            }
            let (w, n) = of(f[4]).ok_or_else(|| format!("compass row without \"W of N\" entries written: {l}"))?;
            c.rows.push((f[0].to_string(), f[1].to_string(), w, n));
        }
    }
    if !in_table {
        return Err("the compass has no table (no line beginning `| cell | arc type |`)".into());
    }
    let list = |heading: &str| -> Result<Option<Vec<&str>>, String> {
        let Some(k) = lines.iter().position(|l| l.starts_with(heading)) else { return Ok(None) };
        if lines[k].trim_end().ends_with(": none") {
            return Ok(Some(Vec::new()));
        }
        Ok(Some(lines[k + 1..].iter().take_while(|l| !l.trim().is_empty()).copied().collect()))
    };
    let left = list(LEFT_HEADING)?.ok_or_else(|| format!("the compass has no list \"{LEFT_HEADING}\""))?;
    for l in left {
        let bad = || format!("compass line of an entry left out does not parse: {l}");
        let rest = l.strip_prefix("- ").ok_or_else(bad)?;
        let (cell, rest) = rest.split_once(' ').ok_or_else(bad)?;
        let (class, rest) = rest.split_once(": ").ok_or_else(bad)?;
        let end = [", held-out worst ", ", left out "].iter().filter_map(|m| rest.find(m)).min().ok_or_else(bad)?;
        c.left.push((cell.to_string(), class.to_string(), rest[..end].to_string()));
    }
    // The list of classes with nothing written is there only when one is.
    for l in list(NONE_HEADING)?.unwrap_or_default() {
        let bad = || format!("compass line of a class with no entry written does not parse: {l}");
        let rest = l.strip_prefix("- ").ok_or_else(bad)?;
        let (cell, rest) = rest.split_once(' ').ok_or_else(bad)?;
        let (class, rest) = rest.split_once(": ").ok_or_else(bad)?;
        let n = rest.strip_prefix("0 of ").and_then(|r| r.split_once(" written")).and_then(|(n, _)| n.parse().ok()).ok_or_else(bad)?;
        c.none_written.push((cell.to_string(), class.to_string(), n));
    }
    Ok(c)
}

/// The compass against a variant library and the nominal one, over the
/// modelled cells: (pass, report with a MISS line for each disagreement and
/// a PASS line per cell that agrees). A cell of the compass, or of the
/// variant library, that is not modelled fails.
pub fn compare(claims: &CompassClaims, nominal: &[LibEntry], variant: &[LibEntry], modelled: &[&str]) -> (bool, String) {
    let mut r = String::new();
    let mut misses = 0;
    fn miss(r: &mut String, n: &mut usize, m: String) {
        *n += 1;
        let _ = writeln!(r, "MISS {m}");
    }
    let named = claims.rows.iter().map(|x| x.0.as_str()).chain(claims.left.iter().map(|x| x.0.as_str())).chain(claims.none_written.iter().map(|x| x.0.as_str())).chain(variant.iter().map(|e| e.cell.as_str()));
    let strangers: BTreeSet<&str> = named.filter(|c| !modelled.contains(c)).collect();
    for c in strangers {
        miss(&mut r, &mut misses, format!("{c}: named by the compass or the variant library, but not a modelled cell ({})", modelled.join(", ")));
    }
    for cell in modelled {
        let before = misses;
        let n: Vec<&LibEntry> = nominal.iter().filter(|e| e.cell == *cell).collect();
        let w: Vec<&LibEntry> = variant.iter().filter(|e| e.cell == *cell).collect();
        if n.is_empty() {
            miss(&mut r, &mut misses, format!("{cell}: the nominal library holds no entry of it"));
            continue;
        }
        for e in &w {
            if !n.contains(e) {
                miss(&mut r, &mut misses, format!("{cell} {}: {}: written in the variant library, not in the nominal one", e.class, e.entry));
            }
        }
        let classes: BTreeSet<&str> = n.iter().map(|e| e.class.as_str()).collect();
        for k in &classes {
            let all = n.iter().filter(|e| e.class == *k).count();
            let wk = w.iter().filter(|e| e.class == *k).count();
            let row = claims.rows.iter().find(|x| x.0 == *cell && x.1 == *k);
            let none = claims.none_written.iter().find(|x| x.0 == *cell && x.1 == *k);
            if wk > 0 {
                match row {
                    Some(x) if (x.2, x.3) == (wk, all) => {}
                    Some(x) => miss(&mut r, &mut misses, format!("{cell} {k}: the compass's row says {} of {} written, the library holds {wk} of {all}", x.2, x.3)),
                    None => miss(&mut r, &mut misses, format!("{cell} {k}: the variant library holds {wk} of its {all} entries, and the compass has no row of it")),
                }
                if none.is_some() {
                    miss(&mut r, &mut misses, format!("{cell} {k}: the compass says no entry of it is written, the library holds {wk}"));
                }
            } else {
                if row.is_some() {
                    miss(&mut r, &mut misses, format!("{cell} {k}: the compass has a row of it, the variant library holds none of its {all} entries"));
                }
                match none {
                    Some(x) if x.2 == all => {}
                    Some(x) => miss(&mut r, &mut misses, format!("{cell} {k}: the compass says 0 of {} written, the nominal library holds {all}", x.2)),
                    None => miss(&mut r, &mut misses, format!("{cell} {k}: no entry of it is written and the compass's list of such classes does not name it")),
                }
            }
            for e in n.iter().filter(|e| e.class == *k && !w.contains(e)) {
                if !claims.left.iter().any(|x| x.0 == *cell && x.1 == *k && x.2 == e.entry) {
                    miss(&mut r, &mut misses, format!("{cell} {k}: {}: left out of the variant library, and the compass does not name it", e.entry));
                }
            }
        }
        for x in claims.left.iter().filter(|x| x.0 == *cell) {
            if w.iter().any(|e| e.entry == x.2) {
                miss(&mut r, &mut misses, format!("{cell} {}: {}: the compass names it as left out, the variant library holds it", x.1, x.2));
            } else if !n.iter().any(|e| e.entry == x.2 && e.class == x.1) {
                miss(&mut r, &mut misses, format!("{cell} {}: {}: the compass names it as left out, the nominal library holds no such entry of that class", x.1, x.2));
            }
        }
        for x in claims.rows.iter().filter(|x| x.0 == *cell && !classes.contains(x.1.as_str())) {
            miss(&mut r, &mut misses, format!("{cell} {}: a compass row of a class the nominal library does not hold", x.1));
        }
        for x in claims.none_written.iter().filter(|x| x.0 == *cell && !classes.contains(x.1.as_str())) {
            miss(&mut r, &mut misses, format!("{cell} {}: listed as a class with nothing written, which the nominal library does not hold", x.1));
        }
        if misses == before {
            let _ = writeln!(r, "PASS {cell}: {} of {} entries written in {} classes, {} left out, each named", w.len(), n.len(), classes.len(), n.len() - w.len());
        }
    }
    let pass = misses == 0;
    let _ = writeln!(r, "{}", if pass { "the compass and the written library name the same things".to_string() } else { format!("{misses} disagreements between the compass and the written library") });
    (pass, r)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_liberty;

    /// A nominal library of one cell: two arcs of one sense, their power,
    /// two leakage states, one input-pin power group, two pin capacitances.
    const NOMINAL: &str = r#"library (l) {
  cell ("nand2_1") {
    leakage_power () { when : "!A&!B"; value : 1; }
    leakage_power () { when : "A&B"; value : 2; }
    pin ("A") { direction : input; capacitance : 0.002;
      internal_power () { when : "!B"; }
    }
    pin ("B") { direction : input; capacitance : 0.002; }
    pin ("Y") { direction : output;
      timing () { related_pin : "A"; when : "B"; timing_sense : negative_unate; }
      timing () { related_pin : "B"; when : "A"; timing_sense : negative_unate; }
      internal_power () { related_pin : "A"; when : "B"; }
      internal_power () { related_pin : "B"; when : "A"; }
    }
  }
}
"#;

    fn entries(text: &str) -> Vec<LibEntry> {
        library_entries(&parse_liberty(text, "t").unwrap()).unwrap()
    }

    /// The variant: leakage A&B and arc B's timing left out.
    fn variant() -> String {
        NOMINAL.replace("    leakage_power () { when : \"A&B\"; value : 2; }\n", "").replace("      timing () { related_pin : \"B\"; when : \"A\"; timing_sense : negative_unate; }\n", "")
    }

    const COMPASS: &str = "# Coverage\n\n| cell | arc type | corner | format | entries written | held-out worst / limit | worst entry | kit median (bound) | verdict |\n|---|---|---|---|---|---|---|---|---|\n| nand2_1 | leakage_power (per state) | tt | Liberty | 1 of 2 | 0.50 | leakage when !A&!B | not compared | PASS |\n| nand2_1 | pin capacitance | tt | Liberty | 2 of 2 | 0.02 | pin A capacitance | not compared | PASS |\n| nand2_1 | internal_power (input pin, per holding vector) | tt | Liberty | 1 of 1 | 0.03 | pin A when !B internal_power | x | PASS |\n| nand2_1 | timing combinational negative_unate | tt | Liberty | 1 of 2 | 0.40 | arc A when B timing | x | PASS |\n| nand2_1 | internal_power (output, per arc) | tt | Liberty | 2 of 2 | 0.70 | arc A when B internal_power | x | PASS |\n\nEntries left out of the written library and of the compass's figures (each miss is listed on UNMET.md with its errors): \n- nand2_1 leakage_power (per state): leakage when A&B, held-out worst 1.01 of the limit\n- nand2_1 timing combinational negative_unate: arc B when A timing, held-out worst 2.34 of the limit\n\nNot written\n";

    fn run(compass: &str, var: &str) -> (bool, String) {
        match parse_compass(compass) {
            Ok(c) => compare(&c, &entries(NOMINAL), &entries(var), &["nand2_1"]),
            Err(e) => (false, e),
        }
    }

    #[test]
    fn reads_the_entries_and_their_classes_from_the_groups() {
        let e = entries(NOMINAL);
        assert_eq!(e.len(), 9);
        assert!(e.contains(&LibEntry { cell: "nand2_1".into(), class: "timing combinational negative_unate".into(), entry: "arc B when A timing".into() }));
        assert!(e.contains(&LibEntry { cell: "nand2_1".into(), class: "internal_power (input pin, per holding vector)".into(), entry: "pin A when !B internal_power".into() }));
        let latch = r#"library (l) { cell ("dlxtp_1") { pin ("D") { direction : input; capacitance : 0.001;
            timing () { related_pin : "GATE"; timing_type : setup_falling; } }
          pin ("Q") { direction : output; timing () { related_pin : "GATE"; timing_type : rising_edge; timing_sense : non_unate; }
            timing () { related_pin : "D"; timing_sense : positive_unate; } } } }"#;
        let e = entries(latch);
        assert!(e.iter().any(|x| x.class == "timing setup_falling" && x.entry == "constraint D setup_falling"));
        assert!(e.iter().any(|x| x.class == "timing rising_edge non_unate" && x.entry == "arc GATE timing"));
        assert!(e.iter().any(|x| x.class == "timing combinational positive_unate" && x.entry == "arc D timing"));
        // A group that names no entry is an error.
        for bad in [NOMINAL.replace("when : \"!A&!B\"; ", ""), NOMINAL.replace("related_pin : \"A\"; when : \"B\"; timing_sense", "when : \"B\"; timing_sense"), NOMINAL.replace("direction : output;", "")] {
            assert!(library_entries(&parse_liberty(&bad, "t").unwrap()).is_err(), "{bad}");
        }
    }

    #[test]
    fn the_compass_that_names_what_is_written_passes() {
        let (pass, r) = run(COMPASS, &variant());
        assert!(pass, "{r}");
        assert!(r.contains("PASS nand2_1: 7 of 9 entries written in 5 classes, 2 left out, each named"), "{r}");
    }

    /// The issue's fault: a class of which the library holds entries is
    /// listed as left out whole and has no row.
    #[test]
    fn a_written_class_listed_as_left_out_whole_fails() {
        let old = COMPASS.replace("| nand2_1 | leakage_power (per state) | tt | Liberty | 1 of 2 | 0.50 | leakage when !A&!B | not compared | PASS |\n", "").replace("- nand2_1 leakage_power (per state): leakage when A&B, held-out worst 1.01 of the limit\n", "- nand2_1 leakage_power (per state): held-out worst 1.01 of the limit (leakage when A&B)\n");
        let (pass, r) = run(&old, &variant());
        assert!(!pass, "{r}");
        assert!(r.contains("does not parse") || r.contains("has no row of it"), "{r}");
        // Parsed, but no row: the row's own miss.
        let no_row = COMPASS.replace("| nand2_1 | leakage_power (per state) | tt | Liberty | 1 of 2 | 0.50 | leakage when !A&!B | not compared | PASS |\n", "");
        let (pass, r) = run(&no_row, &variant());
        assert!(!pass && r.contains("MISS nand2_1 leakage_power (per state): the variant library holds 1 of its 2 entries, and the compass has no row of it"), "{r}");
    }

    /// One item wrong while the rest agree, each kind: a count one past on
    /// either side, an entry left out but not named, an entry named but
    /// written, a class with nothing written given a row.
    #[test]
    fn one_item_wrong_fails_naming_it() {
        let v = variant();
        for (from, to, want) in [
            ("| 1 of 2 | 0.40 |", "| 2 of 2 | 0.40 |", "the compass's row says 2 of 2 written, the library holds 1 of 2"),
            ("| 1 of 2 | 0.40 |", "| 0 of 2 | 0.40 |", "the compass's row says 0 of 2 written, the library holds 1 of 2"),
            ("| 2 of 2 | 0.70 |", "| 2 of 3 | 0.70 |", "the compass's row says 2 of 3 written, the library holds 2 of 2"),
            ("- nand2_1 timing combinational negative_unate: arc B when A timing, held-out worst 2.34 of the limit\n", "", "arc B when A timing: left out of the variant library, and the compass does not name it"),
        ] {
            let (pass, r) = run(&COMPASS.replace(from, to), &v);
            assert!(!pass && r.contains(want), "{from} -> {to}: {r}");
            assert_eq!(r.matches("MISS ").count(), 1, "{r}");
        }
        // The library writes what the compass names as left out.
        let (pass, r) = run(COMPASS, &NOMINAL.replace("    leakage_power () { when : \"A&B\"; value : 2; }\n", ""));
        assert!(!pass && r.contains("arc B when A timing: the compass names it as left out, the variant library holds it"), "{r}");
        // Every timing group left out, the compass still with its row.
        let none = v.replace("      timing () { related_pin : \"A\"; when : \"B\"; timing_sense : negative_unate; }\n", "");
        let (pass, r) = run(COMPASS, &none);
        assert!(!pass && r.contains("the compass has a row of it, the variant library holds none of its 2 entries"), "{r}");
        assert!(r.contains("no entry of it is written and the compass's list of such classes does not name it"), "{r}");
        // And with the compass right about it: passes.
        let right = COMPASS.replace("| nand2_1 | timing combinational negative_unate | tt | Liberty | 1 of 2 | 0.40 | arc A when B timing | x | PASS |\n", "").replace("- nand2_1 timing combinational negative_unate: arc B when A timing", "- nand2_1 timing combinational negative_unate: arc A when B timing, held-out worst 1.50 of the limit\n- nand2_1 timing combinational negative_unate: arc B when A timing").replace("\nNot written", &format!("\n{NONE_HEADING} (each entry is listed above), so no row; the kit figure:\n- nand2_1 timing combinational negative_unate: 0 of 2 written, kit 9.0 %\n\nNot written"));
        let (pass, r) = run(&right, &none);
        assert!(pass, "{r}");
    }

    /// A missing list, a garbled line, no table, or a cell that is not
    /// modelled fails; nothing is skipped.
    #[test]
    fn a_missing_or_garbled_compass_fails() {
        let v = variant();
        assert!(!run(&COMPASS.replace(LEFT_HEADING, "Entries"), &v).0);
        assert!(!run(&COMPASS.replace("- nand2_1 leakage_power (per state): leakage when A&B, held-out", "- nand2_1 leakage_power (per state) leakage when A&B held-out"), &v).0);
        assert!(!run(&COMPASS.replace("| cell | arc type |", "| cel | arc type |"), &v).0);
        assert!(!run(&COMPASS.replace("| 2 of 2 | 0.02 |", "| 2 | 0.02 |"), &v).0);
        assert!(!run("", &v).0);
        let c = parse_compass(COMPASS).unwrap();
        let (pass, r) = compare(&c, &entries(NOMINAL), &entries(&v), &["inv_4"]);
        assert!(!pass && r.contains("MISS nand2_1: named by the compass or the variant library, but not a modelled cell"), "{r}");
        assert!(r.contains("MISS inv_4: the nominal library holds no entry of it"), "{r}");
    }
}
