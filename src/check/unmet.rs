//! UNMET.md's table "Left out of the written library": the entries whose
//! surrogate misses, listed by name with their measured error. The list is
//! not read by `predict` (its verdicts, out/verdicts.json, decide what is
//! left out); the `verdicts` gate compares it with them both ways, and the
//! held-out and corner gates read it to tell a listed miss from one that
//! is not on the list.
use super::entry::{Entry, Exclusion};

pub const SECTION: &str = "## Left out of the written library";

/// Read the table under SECTION: rows `| cell | entry | worst error | limit |`
/// with an entry name of [`Entry`]. A row that does not read is an error; a
/// missing section is an empty list.
pub fn parse_exclusions(text: &str) -> Result<Vec<Exclusion>, String> {
    let mut out = Vec::new();
    let mut in_section = false;
    let mut header_seen = false;
    for (n, line) in text.lines().enumerate() {
        let l = line.trim();
        if l.starts_with("## ") {
            in_section = l == SECTION;
            continue;
        }
        if !in_section || !l.starts_with('|') {
            continue;
        }
        if !header_seen {
            header_seen = true; // the column names
            continue;
        }
        if l.starts_with("|---") || l.starts_with("| ---") {
            continue;
        }
        let cells: Vec<&str> = l.trim_matches('|').split('|').map(|c| c.trim()).collect();
        if cells.len() != 4 {
            return Err(format!("UNMET.md line {}: expected | cell | entry | worst error | limit |, found {l}", n + 1));
        }
        let cell = cells[0].trim_matches('`').to_string();
        let entry: Entry = cells[1].trim_matches('`').parse().map_err(|e| format!("UNMET.md line {}: {e}", n + 1))?;
        if crate::cells::find(&cell).is_none() {
            return Err(format!("UNMET.md line {}: unknown cell '{cell}'", n + 1));
        }
        let ex = Exclusion { cell, entry };
        if out.contains(&ex) {
            return Err(format!("UNMET.md line {}: {} {} is listed twice", n + 1, ex.cell, ex.entry));
        }
        out.push(ex);
    }
    Ok(out)
}

pub fn read_exclusions(root: &std::path::Path) -> Result<Vec<Exclusion>, String> {
    let p = root.join("UNMET.md");
    let t = std::fs::read_to_string(&p).map_err(|e| format!("cannot read {}: {e}", p.display()))?;
    parse_exclusions(&t)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::entry::{leakage_left_out, timing_left_out};

    const T: &str = "# x\n## Other\n| a | b | c | d |\n| inv_4 | arc A timing | 1 | 2 |\n## Left out of the written library\ntext\n| cell | entry | worst error | limit |\n|---|---|---|---|\n| inv_4 | leakage when A | 8.6 % | 5 % or 1 pA |\n| nand3_1 | arc B timing | 2.3 ps | 5 % or 2 ps |\n## Next\n| inv_4 | arc A timing | 1 | 2 |\n";

    #[test]
    fn reads_only_its_section() {
        let e = parse_exclusions(T).unwrap();
        assert_eq!(e.len(), 2);
        assert!(leakage_left_out(&e, "inv_4", "A"));
        assert!(!leakage_left_out(&e, "inv_4", "!A"));
        assert!(timing_left_out(&e, "nand3_1", "B"));
        assert!(!timing_left_out(&e, "inv_4", "A"), "rows of other sections do not count");
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse_exclusions(&T.replace("| nand3_1 | arc B timing | 2.3 ps | 5 % or 2 ps |", "| nand3_1 | arc B timing | 2.3 ps |")).is_err());
        assert!(parse_exclusions(&T.replace("arc B timing", "timing B")).is_err());
        assert!(parse_exclusions(&T.replace("arc B timing", "arc B")).is_err(), "the old name of an arc entry is not read");
        assert!(parse_exclusions(&T.replace("| nand3_1 | arc B", "| nokit_cell | arc B")).is_err());
        assert!(parse_exclusions(&T.replace("| nand3_1 | arc B timing", "| inv_4 | leakage when A")).is_err(), "a row listed twice");
        assert_eq!(parse_exclusions("# nothing\n").unwrap(), vec![]);
    }
}
