//! The CI sample (irsmith::scope::CI_SAMPLE) against its rule, as SPEC.md
//! ("The CI sample") and the README state it: every combinational cell that
//! a planted fault judged by the held-out or corner gate names (the rows of
//! tests/faults/run.sh), and with them every entry type a combinational
//! cell's library writes; the latch is not in it (its surrogate does not
//! fit CI's budget), and SPEC.md's row names the same cells.
use irsmith::cells::{self, Sense};
use irsmith::scope::CI_SAMPLE;
use std::path::Path;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// (gate, cell) of every fault row of tests/faults/run.sh.
fn fault_rows(text: &str) -> Result<Vec<(String, String)>, String> {
    let start = text.find("FAULTS=(").ok_or("run.sh has no FAULTS=( list")?;
    let body = &text[start + 8..];
    let end = body.find("\n)").ok_or("run.sh's FAULTS list is not closed")?;
    let mut out = Vec::new();
    for l in body[..end].lines().map(str::trim).filter(|l| !l.is_empty()) {
        let l = l.trim_matches('"');
        let f: Vec<&str> = l.split('|').collect();
        if f.len() != 5 {
            return Err(format!("fault row with {} fields, 5 expected: {l}", f.len()));
        }
        out.push((f[2].to_string(), f[4].to_string()));
    }
    if out.is_empty() {
        return Err("no fault row".into());
    }
    Ok(out)
}

/// The rule's first part: the cells the model-judging fault rows name.
fn cells_named_by_faults(rows: &[(String, String)]) -> Vec<String> {
    let mut v: Vec<String> = rows.iter().filter(|(g, c)| (g == "holdout" || g == "corners") && !c.is_empty()).map(|(_, c)| c.clone()).collect();
    v.sort();
    v.dedup();
    v
}

#[test]
fn every_combinational_cell_a_model_fault_names_is_in_the_sample() {
    let text = std::fs::read_to_string(root().join("tests/faults/run.sh")).unwrap();
    let rows = fault_rows(&text).unwrap();
    for c in cells_named_by_faults(&rows) {
        let def = cells::find(&c).unwrap_or_else(|| panic!("a fault names cell {c}, which cells/ lacks"));
        if def.latch.is_some() {
            assert!(!CI_SAMPLE.contains(&c.as_str()), "the latch {c} is not in the sample by the rule");
        } else {
            assert!(CI_SAMPLE.contains(&c.as_str()), "fault cell {c} is not in the CI sample");
        }
    }
    // The parse fails on a garbled or a missing list.
    assert!(fault_rows("no list").is_err());
    assert!(fault_rows("FAULTS=(\n  \"a.patch||holdout|text\"\n)").is_err());
    // A sample without one of them fails the rule's check.
    let named = cells_named_by_faults(&rows);
    assert!(named.iter().any(|c| c == "xnor2_1"), "the specification's xnor2 power swap");
}

#[test]
fn the_sample_writes_every_entry_type_of_a_combinational_cell() {
    let defs: Vec<&cells::CellDef> = CI_SAMPLE.iter().map(|c| cells::find(c).expect("a cell of cells/")).collect();
    assert!(defs.iter().all(|d| d.latch.is_none()), "the sample holds no latch");
    let arcs: Vec<cells::ArcSpec> = defs.iter().flat_map(|d| d.arcs()).collect();
    assert!(arcs.iter().any(|a| a.sense == Sense::Negative), "a negative-unate arc");
    assert!(arcs.iter().any(|a| a.sense == Sense::Positive), "a positive-unate arc");
    assert!(defs.iter().any(|d| !d.holds().is_empty()), "a holding vector (input-pin power)");
    assert!(defs.iter().any(|d| d.arcs().iter().any(|a| !a.sides.is_empty())), "an arc with a side vector (when)");
    // Every combinational cell of cells/ writes only these types: a cell
    // with a type the sample lacks would need a new rule.
    for d in cells::all().iter().filter(|d| d.latch.is_none()) {
        for a in d.arcs() {
            assert!(a.sense == Sense::Negative || a.sense == Sense::Positive, "{} {}: a sense the sample lacks", d.name, a.pin);
        }
    }
}

#[test]
fn spec_md_names_the_sample() {
    let text = std::fs::read_to_string(root().join("SPEC.md")).unwrap();
    let row = text.lines().find(|l| l.starts_with("| ci.sample |")).expect("SPEC.md row ci.sample");
    let value = row.trim_matches('|').split('|').nth(1).expect("a value").trim().to_string();
    let listed: Vec<&str> = value.split(',').map(str::trim).collect();
    assert_eq!(listed, CI_SAMPLE, "SPEC.md's ci.sample row against scope::CI_SAMPLE");
    assert!(text.contains("## The CI sample"), "SPEC.md states the rule");
}

/// The CI's pair-fit cell: SPEC.md's row ci.pair_cells is the code's, and
/// each is a cell of the CI sample (its model is compared with); a row
/// missing or naming another cell fails.
#[test]
fn the_pair_fit_cells_of_ci_are_spec_mds_and_in_the_sample() {
    let text = std::fs::read_to_string(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("SPEC.md")).unwrap();
    let read = |t: &str| -> Option<Vec<String>> {
        let row = t.lines().find(|l| l.starts_with("| ci.pair_cells |"))?;
        Some(row.split('|').nth(2)?.split(',').map(|c| c.trim().to_string()).collect())
    };
    let listed = read(&text).expect("SPEC.md row ci.pair_cells");
    assert_eq!(listed, irsmith::scope::CI_PAIR_CELLS, "SPEC.md's ci.pair_cells row against scope::CI_PAIR_CELLS");
    for c in irsmith::scope::CI_PAIR_CELLS {
        assert!(CI_SAMPLE.contains(&c), "{c} is not in the CI sample");
    }
    let other = text.replace("| ci.pair_cells | nand2_1 |", "| ci.pair_cells | inv_4 |");
    assert_ne!(read(&other).unwrap(), irsmith::scope::CI_PAIR_CELLS);
    assert!(read(&text.replace("| ci.pair_cells |", "| ci.pairs |")).is_none());
}
