//! The arcs, states and holding vectors the README, `irsmith --help` and the
//! package description count, read back against the committed libraries
//! and the cell descriptions:
//!
//! - what a variant library keeps of the delay tables: the first paragraph
//!   of the README, the help and the package description name the cells
//!   with no delay table (cell_rise, cell_fall) and the cells that keep
//!   some of their arcs; each is compared with the committed sample variant
//!   library (samples/irsmith_tt_025C_1v80_vtp50_vtn0_lp1_ln1p05_wp1_wn1.lib,
//!   written by the run of every cell), read with the project's own reader,
//!   so a later sample that differs fails here;
//! - every counted claim of arcs, states or holding vectors of a named cell
//!   anywhere in the README ("mux2i_1's six arcs", "o21ai_1 B1 has three",
//!   "the six consistent (D, GATE, Q) states", "nand2_1 2 vectors, ...")
//!   against the nominal library's groups (samples/irsmith_tt_025C_1v80.lib)
//!   and the cell descriptions (cells/*.toml), which must agree.
use irsmith::cells::{self, CellDef};
use irsmith::liberty::{self, constraint::CONSTRAINT_TYPES, Cell};
use std::path::Path;

const NOMINAL: &str = "samples/irsmith_tt_025C_1v80.lib";
const VARIANT: &str = "samples/irsmith_tt_025C_1v80_vtp50_vtn0_lp1_ln1p05_wp1_wn1.lib";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// The README with its whitespace made single spaces, so a phrase broken
/// over lines reads as one.
fn readme_raw() -> String {
    std::fs::read_to_string(root().join("README.md")).expect("README.md")
}

fn flat(text: &str) -> String {
    text.split_whitespace().collect::<Vec<_>>().join(" ")
}

/// Every cell of a committed library, read with the project's reader.
fn library_cells(rel: &str) -> Vec<Cell> {
    let (g, h) = liberty::read_library(&root().join(rel)).unwrap_or_else(|e| panic!("{rel}: {e}"));
    let cells: Vec<Cell> = g.groups("cell").map(|c| Cell::read(&g, &h, c).unwrap_or_else(|e| panic!("{rel}: {e}"))).collect();
    assert!(!cells.is_empty(), "{rel} holds no cell");
    cells
}

/// The arcs of a written cell (its timing groups that are not a
/// constraint), and how many of them hold a delay table (cell_rise or
/// cell_fall).
fn arcs_and_delays(c: &Cell) -> (usize, usize) {
    let arcs: Vec<&liberty::Timing> = c.pins.iter().flat_map(|p| &p.timing).filter(|t| !t.timing_type.as_deref().is_some_and(|x| CONSTRAINT_TYPES.contains(&x))).collect();
    (arcs.len(), arcs.iter().filter(|t| t.cell_rise.is_some() || t.cell_fall.is_some()).count())
}

/// A cell's counts from the nominal library, each checked against the cell
/// description: (arcs, holding vectors, leakage states).
struct Counts {
    arcs: usize,
    holds: usize,
    states: usize,
}

fn nominal_counts() -> Vec<(&'static CellDef, Counts)> {
    let lib = library_cells(NOMINAL);
    cells::all()
        .iter()
        .map(|def| {
            let c = lib.iter().find(|c| c.name == def.name).unwrap_or_else(|| panic!("{NOMINAL} has no cell {}", def.name));
            let (arcs, delays) = arcs_and_delays(c);
            assert_eq!(arcs, def.arcs().len(), "{}: the nominal library's arcs against the description's", def.name);
            assert_eq!(delays, arcs, "{}: the nominal library keeps every delay table", def.name);
            let holds = c.pins.iter().filter(|p| p.direction == "input").map(|p| p.internal_power.len()).sum::<usize>();
            assert_eq!(holds, def.holds().len(), "{}: the nominal library's input-pin power groups against the description's holding vectors", def.name);
            let states = c.leakage_power.iter().filter(|l| l.when.is_some()).count();
            assert_eq!(states, def.leakage_states().len(), "{}: the nominal library's leakage states against the description's", def.name);
            (def, Counts { arcs, holds, states })
        })
        .collect()
}

/// A count in words or digits ("six", "6").
fn number(w: &str) -> Option<usize> {
    const WORDS: [&str; 21] = ["zero", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten", "eleven", "twelve", "thirteen", "fourteen", "fifteen", "sixteen", "seventeen", "eighteen", "nineteen", "twenty"];
    let w = w.trim_matches(|c: char| matches!(c, ',' | ';' | ':' | '.' | '(' | ')'));
    w.parse::<usize>().ok().or_else(|| WORDS.iter().position(|x| x.eq_ignore_ascii_case(w)))
}

/// A cell named by a word, with its punctuation and a possessive taken off.
fn cell_of(w: &str) -> Option<&'static CellDef> {
    let w = w.trim_start_matches('(').trim_end_matches(|c: char| matches!(c, ',' | ';' | ':' | '.' | ')'));
    cells::find(w.strip_suffix("'s").unwrap_or(w))
}

fn possessive(w: &str) -> Option<&'static CellDef> {
    w.trim_start_matches('(').ends_with("'s").then(|| cell_of(w)).flatten()
}

/// What a text says a variant library keeps of the delay tables: the cells
/// named after "delay tables [(cell_rise, cell_fall)] of" (none of their
/// arcs has one), then each "<cell> keeps <n> of its <m> arcs".
#[derive(Debug, PartialEq)]
struct DelayClaim {
    none: Vec<String>,
    keeps: Vec<(String, usize, usize)>,
}

fn delay_claim(text: &str) -> Result<DelayClaim, String> {
    let t: Vec<&str> = text.split_whitespace().collect();
    let mut i = (0..t.len().saturating_sub(1)).find(|&k| t[k] == "delay" && t[k + 1] == "tables").ok_or("no \"delay tables\" in the text")? + 2;
    if t.get(i).is_some_and(|w| w.starts_with('(')) {
        while !t.get(i).ok_or("unclosed parenthesis after \"delay tables\"")?.ends_with(')') {
            i += 1;
        }
        i += 1;
    }
    if t.get(i) != Some(&"of") {
        return Err(format!("\"delay tables\" is not followed by \"of\": {:?}", t.get(i)));
    }
    i += 1;
    let mut none = Vec::new();
    while let Some(w) = t.get(i) {
        if w.starts_with('(') {
            break;
        }
        match cell_of(w) {
            Some(c) => none.push(c.name.to_string()),
            None if *w == "and" || *w == "or" => {}
            None => break,
        }
        i += 1;
    }
    let mut keeps = Vec::new();
    while let (Some(c), Some(&"keeps")) = (t.get(i).and_then(|w| cell_of(w)), t.get(i + 1)) {
        let (n, m) = (t.get(i + 2).and_then(|w| number(w)), t.get(i + 5).and_then(|w| number(w)));
        match (n, t.get(i + 3), t.get(i + 4), m, t.get(i + 6)) {
            (Some(n), Some(&"of"), Some(&"its"), Some(m), Some(a)) if a.starts_with("arcs") => keeps.push((c.name.to_string(), n, m)),
            _ => return Err(format!("\"{} keeps\" is not followed by \"<n> of its <m> arcs\"", c.name)),
        }
        i += 7;
        if t.get(i) == Some(&"and") {
            i += 1;
        }
    }
    if none.is_empty() && keeps.is_empty() {
        return Err("\"delay tables of\" names no cell".into());
    }
    none.sort();
    keeps.sort();
    Ok(DelayClaim { none, keeps })
}

/// What the committed sample variant library keeps: every cell of the cell
/// set must be in it (it is the run of every cell); the cells whose arcs
/// hold no delay table, and those that keep some but not all, with the
/// nominal library's arc count.
fn variant_delays() -> DelayClaim {
    let lib = library_cells(VARIANT);
    let nominal = nominal_counts();
    let mut none = Vec::new();
    let mut keeps = Vec::new();
    for (def, n) in &nominal {
        let c = lib.iter().find(|c| c.name == def.name).unwrap_or_else(|| panic!("{VARIANT} has no cell {}: it is the run of every cell", def.name));
        let (_, delays) = arcs_and_delays(c);
        if delays == 0 {
            none.push(def.name.to_string());
        } else if delays < n.arcs {
            keeps.push((def.name.to_string(), delays, n.arcs));
        }
    }
    none.sort();
    keeps.sort();
    DelayClaim { none, keeps }
}

#[test]
fn readme_help_and_description_state_what_the_variant_keeps_of_delay() {
    let want = variant_delays();
    let readme = readme_raw();
    let first = flat(readme.split("\n## ").next().unwrap());
    let o = std::process::Command::new(env!("CARGO_BIN_EXE_irsmith")).arg("--help").output().unwrap();
    assert!(o.status.success(), "irsmith --help failed");
    let help = flat(&String::from_utf8_lossy(&o.stdout));
    let description = flat(env!("CARGO_PKG_DESCRIPTION"));
    for (what, text) in [("README's first paragraph", &first), ("irsmith --help", &help), ("Cargo.toml's description", &description)] {
        let got = delay_claim(text).unwrap_or_else(|e| panic!("{what}: {e}: {text}"));
        assert_eq!(got, want, "{what} against {VARIANT}");
        for s in ["committed run of every cell", "held-out limits", "The ends of the range", "UNMET.md"] {
            assert!(text.contains(s), "{what} does not say {s:?}: {text}");
        }
    }
}

/// "The ends of the range" counts the arcs of a cell that the run of every
/// cell left out ("one of mux2i_1's six arcs"): the sample variant keeps
/// the others' delay tables.
#[test]
fn the_ends_of_the_range_count_the_arcs_left_out() {
    let want = variant_delays();
    let readme = readme_raw();
    let start = readme.find("### The ends of the range").expect("README has no section \"The ends of the range\"");
    let section = flat(readme[start..].split("\n## ").next().unwrap());
    let t: Vec<&str> = section.split_whitespace().collect();
    let mut found = 0;
    for k in 0..t.len().saturating_sub(4) {
        if let (Some(n), "of", Some(def), Some(m)) = (number(t[k]), t[k + 1], possessive(t[k + 2]), number(t[k + 3])) {
            if !t[k + 4].starts_with("arcs") {
                continue;
            }
            found += 1;
            assert_eq!(want.keeps.iter().find(|x| x.0 == def.name), Some(&(def.name.to_string(), m - n, m)), "\"{n} of {}'s {m} arcs\" left out, against {VARIANT}", def.name);
        }
    }
    assert!(found > 0 || want.keeps.is_empty(), "the section names no \"<n> of <cell>'s <m> arcs\" left out; the sample variant keeps some of the arcs of {:?}", want.keeps);
}

/// One counted claim a text makes of a cell, and its kind.
#[derive(Debug, PartialEq)]
enum Claim {
    /// "<cell>'s <n> arcs", "<cell>'s arc" (its one arc), "<cell> keeps .. of its <n> arcs".
    Arcs(String, usize),
    /// "<cell> <pin> has <n>", "<pin> and <pin> <n> each": the arcs of a pin.
    PinArcs(String, String, usize),
    /// "<cell> has a negative- and a positive-unate arc per input".
    OneOfEachSensePerInput(String),
    /// "<cell> <n> vectors, <cell> <n>, ...": holding vectors.
    Holds(String, usize),
    /// "<n> consistent (<pins>) states": the leakage states of the cell with those pins.
    States(String, usize),
}

fn has_input(def: &CellDef, pin: &str) -> bool {
    def.inputs.iter().any(|p| *p == pin)
}

/// Every counted claim of arcs, states or holding vectors the text makes
/// of a named cell.
fn claims(text: &str) -> Vec<Claim> {
    let t: Vec<&str> = text.split_whitespace().collect();
    let at = |k: usize| t.get(k).copied().unwrap_or("");
    let mut out = Vec::new();
    for k in 0..t.len() {
        if let Some(def) = possessive(at(k)) {
            if let (Some(n), true) = (number(at(k + 1)), at(k + 2).starts_with("arcs")) {
                out.push(Claim::Arcs(def.name.to_string(), n));
            }
            let w = at(k + 2).trim_matches(|c: char| !c.is_alphanumeric());
            if at(k + 1) == "arc" && !has_input(def, w) {
                out.push(Claim::Arcs(def.name.to_string(), 1));
            }
        }
        let Some(def) = cell_of(at(k)) else {
            continue;
        };
        if at(k + 1) == "keeps" && at(k + 3) == "of" && at(k + 4) == "its" && at(k + 6).starts_with("arcs") {
            if let Some(m) = number(at(k + 5)) {
                out.push(Claim::Arcs(def.name.to_string(), m));
            }
        }
        if has_input(def, at(k + 1)) && at(k + 2) == "has" {
            if let Some(n) = number(at(k + 3)) {
                out.push(Claim::PinArcs(def.name.to_string(), at(k + 1).to_string(), n));
                // ", A1 and A2 one each"
                let (a, b) = (at(k + 4), at(k + 6));
                if has_input(def, a) && at(k + 5) == "and" && has_input(def, b) && at(k + 8).starts_with("each") {
                    if let Some(m) = number(at(k + 7)) {
                        out.push(Claim::PinArcs(def.name.to_string(), a.to_string(), m));
                        out.push(Claim::PinArcs(def.name.to_string(), b.to_string(), m));
                    }
                }
            }
        }
        if t[k + 1..].starts_with(&["has", "a", "negative-", "and", "a", "positive-unate", "arc", "per"]) && at(k + 9).starts_with("input") {
            out.push(Claim::OneOfEachSensePerInput(def.name.to_string()));
        }
        if let (Some(n), true) = (number(at(k + 1)), at(k + 2).starts_with("vectors")) {
            out.push(Claim::Holds(def.name.to_string(), n));
            // ", nand3_1 9, o21ai_1 7, ..."
            let mut j = k + 3;
            while let (Some(d), Some(m)) = (cell_of(at(j)), number(at(j + 1))) {
                out.push(Claim::Holds(d.name.to_string(), m));
                j += 2;
            }
        }
    }
    // "<n> consistent (<pins>) states"
    for k in 0..t.len() {
        if at(k + 1) != "consistent" || !at(k + 2).starts_with('(') {
            continue;
        }
        let Some(n) = number(at(k)) else { continue };
        let mut pins = Vec::new();
        let mut j = k + 2;
        while j < t.len() {
            pins.push(t[j].trim_matches(|c: char| matches!(c, '(' | ')' | ',')));
            if t[j].ends_with(')') {
                break;
            }
            j += 1;
        }
        if !at(j + 1).starts_with("states") {
            continue;
        }
        pins.sort();
        let owner = cells::all().iter().find(|d| {
            let mut p: Vec<&str> = d.inputs.iter().copied().chain([d.output]).collect();
            p.sort();
            p == pins
        });
        match owner {
            Some(d) => out.push(Claim::States(d.name.to_string(), n)),
            None => out.push(Claim::States(format!("no cell has the pins {pins:?}"), n)),
        }
    }
    out
}

/// Each claim against the nominal library and the descriptions: the
/// claims that do not hold, each as a line.
fn wrong_claims(found: &[Claim], counts: &[(&'static CellDef, Counts)]) -> Vec<String> {
    let of = |name: &str| counts.iter().find(|(d, _)| d.name == name);
    let mut bad = Vec::new();
    for c in found {
        let ok = match c {
            Claim::Arcs(cell, n) => of(cell).is_some_and(|(_, k)| k.arcs == *n),
            Claim::PinArcs(cell, pin, n) => of(cell).is_some_and(|(d, _)| d.arcs().iter().filter(|a| a.pin == pin.as_str()).count() == *n),
            Claim::OneOfEachSensePerInput(cell) => of(cell).is_some_and(|(d, _)| {
                d.inputs.iter().all(|p| {
                    let mut senses: Vec<String> = d.arcs().iter().filter(|a| a.pin == *p).map(|a| format!("{:?}", a.sense)).collect();
                    senses.sort();
                    senses == ["Negative", "Positive"]
                })
            }),
            Claim::Holds(cell, n) => of(cell).is_some_and(|(_, k)| k.holds == *n),
            Claim::States(cell, n) => of(cell).is_some_and(|(_, k)| k.states == *n),
        };
        if !ok {
            let is = match c {
                Claim::Arcs(cell, _) => of(cell).map(|(_, k)| format!("{} arcs", k.arcs)),
                Claim::PinArcs(cell, pin, _) => of(cell).map(|(d, _)| format!("{} arcs of {pin}", d.arcs().iter().filter(|a| a.pin == pin.as_str()).count())),
                Claim::OneOfEachSensePerInput(_) => Some("not one arc of each sense per input".to_string()),
                Claim::Holds(cell, _) => of(cell).map(|(_, k)| format!("{} holding vectors", k.holds)),
                Claim::States(cell, _) => of(cell).map(|(_, k)| format!("{} leakage states", k.states)),
            };
            bad.push(format!("{c:?}: the nominal library and the description give {}", is.unwrap_or_else(|| "no such cell".into())));
        }
    }
    bad
}

#[test]
fn every_counted_claim_of_the_readme_holds() {
    let counts = nominal_counts();
    let found = claims(&flat(&readme_raw()));
    // The README's counted claims of each kind are read: a parse that
    // finds none of a kind has lost it and fails.
    let kinds = ["Arcs", "PinArcs", "OneOfEachSensePerInput", "Holds", "States"];
    for kind in kinds {
        assert!(found.iter().any(|c| format!("{c:?}").starts_with(kind)), "no claim of kind {kind} read from the README: {found:?}");
    }
    let bad = wrong_claims(&found, &counts);
    assert!(bad.is_empty(), "README claims that do not hold:\n{}", bad.join("\n"));
}

/// The readers on small texts: a wrong count (the "twelve") fails,
/// the same claim with the right count passes, and each form is read.
#[test]
fn the_claims_are_read_and_a_wrong_count_fails() {
    let counts = nominal_counts();
    let twelve = claims("and one of mux2i_1's twelve arcs, the");
    assert_eq!(twelve, vec![Claim::Arcs("mux2i_1".into(), 12)]);
    assert_eq!(wrong_claims(&twelve, &counts).len(), 1);
    let six = claims("and one of mux2i_1's six arcs, the");
    assert!(wrong_claims(&six, &counts).is_empty(), "{six:?}");
    assert_eq!(claims("of inv_4's arc and nand2_1's two arcs (fall"), vec![Claim::Arcs("inv_4".into(), 1), Claim::Arcs("nand2_1".into(), 2)]);
    assert_eq!(claims("dlxtp_1's enable arc"), vec![]);
    assert_eq!(claims("o21ai_1 B1 has three, A1 and A2 one each;"), vec![Claim::PinArcs("o21ai_1".into(), "B1".into(), 3), Claim::PinArcs("o21ai_1".into(), "A1".into(), 1), Claim::PinArcs("o21ai_1".into(), "A2".into(), 1)]);
    assert_eq!(wrong_claims(&claims("o21ai_1 B1 has two, A1 and A2 one each;"), &counts).len(), 1);
    assert_eq!(claims("(392 points: nand2_1 2 vectors, nand3_1 9, dlxtp_1 4):"), vec![Claim::Holds("nand2_1".into(), 2), Claim::Holds("nand3_1".into(), 9), Claim::Holds("dlxtp_1".into(), 4)]);
    assert_eq!(claims("Leakage of the six consistent (D, GATE, Q) states (Q"), vec![Claim::States("dlxtp_1".into(), 6)]);
    assert_eq!(wrong_claims(&claims("the eight consistent (D, GATE, Q) states"), &counts).len(), 1);
    assert_eq!(claims("xnor2_1 has a negative- and a positive-unate arc per input)"), vec![Claim::OneOfEachSensePerInput("xnor2_1".into())]);
    assert_eq!(wrong_claims(&claims("nand2_1 has a negative- and a positive-unate arc per input"), &counts).len(), 1);
    let c = delay_claim("leaves out the delay tables (cell_rise, cell_fall) of dlxtp_1, inv_4 and xnor2_1 (mux2i_1 keeps 5 of its 6 arcs), at").unwrap();
    assert_eq!(c, DelayClaim { none: vec!["dlxtp_1".into(), "inv_4".into(), "xnor2_1".into()], keeps: vec![("mux2i_1".into(), 5, 6)] });
    assert_eq!(claims("(mux2i_1 keeps 5 of its 12 arcs)"), vec![Claim::Arcs("mux2i_1".into(), 12)]);
    assert_eq!(delay_claim("no delay tables of inv_4 or nand2_1.").unwrap().none, vec!["inv_4".to_string(), "nand2_1".to_string()]);
    assert!(delay_claim("the delay tables of the cells").is_err());
    assert!(delay_claim("delay tables of inv_4 (mux2i_1 keeps five of its arcs)").is_err());
}
