//! The entries left out of the written library because their surrogate
//! misses, read from UNMET.md's table "Left out of the written library".
//! `predict` leaves each of them out; the accuracy gates judge everything
//! else and report these with their measured error.

/// One left-out Liberty entry.
#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Entry {
    /// The leakage_power group of one `when` state (and with it the cell's
    /// cell_leakage_power, an average over every state).
    Leakage(String),
    /// Every timing and internal_power group of one related pin.
    Arc(String),
}

impl std::fmt::Display for Entry {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            Entry::Leakage(w) => write!(f, "leakage when {w}"),
            Entry::Arc(p) => write!(f, "arc {p}"),
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Exclusion {
    pub cell: String,
    pub entry: Entry,
}

pub const SECTION: &str = "## Left out of the written library";

/// Read the table under SECTION: rows `| cell | entry | worst error | limit |`
/// with entry `leakage when <when>` or `arc <pin>`. A row that does not read
/// is an error; a missing section is an empty list.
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
        let e = cells[1].trim_matches('`');
        let entry = if let Some(w) = e.strip_prefix("leakage when ") {
            Entry::Leakage(w.trim().to_string())
        } else if let Some(p) = e.strip_prefix("arc ") {
            Entry::Arc(p.trim().to_string())
        } else {
            return Err(format!("UNMET.md line {}: entry '{e}' is neither `leakage when <state>` nor `arc <pin>`", n + 1));
        };
        if crate::cells::find(&cell).is_none() {
            return Err(format!("UNMET.md line {}: unknown cell '{cell}'", n + 1));
        }
        out.push(Exclusion { cell, entry });
    }
    Ok(out)
}

pub fn read_exclusions(root: &std::path::Path) -> Result<Vec<Exclusion>, String> {
    let p = root.join("UNMET.md");
    let t = std::fs::read_to_string(&p).map_err(|e| format!("cannot read {}: {e}", p.display()))?;
    parse_exclusions(&t)
}

pub fn leakage_left_out(ex: &[Exclusion], cell: &str, when: &str) -> bool {
    ex.iter().any(|e| e.cell == cell && e.entry == Entry::Leakage(when.to_string()))
}

pub fn arc_left_out(ex: &[Exclusion], cell: &str, pin: &str) -> bool {
    ex.iter().any(|e| e.cell == cell && e.entry == Entry::Arc(pin.to_string()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const T: &str = "# x\n## Other\n| a | b | c | d |\n| inv_4 | arc A | 1 | 2 |\n## Left out of the written library\ntext\n| cell | entry | worst error | limit |\n|---|---|---|---|\n| inv_4 | leakage when A | 8.6 % | 5 % or 1 pA |\n| nand3_1 | arc B | 2.3 ps | 5 % or 2 ps |\n## Next\n| inv_4 | arc A | 1 | 2 |\n";

    #[test]
    fn reads_only_its_section() {
        let e = parse_exclusions(T).unwrap();
        assert_eq!(e.len(), 2);
        assert!(leakage_left_out(&e, "inv_4", "A"));
        assert!(!leakage_left_out(&e, "inv_4", "!A"));
        assert!(arc_left_out(&e, "nand3_1", "B"));
        assert!(!arc_left_out(&e, "inv_4", "A"), "rows of other sections do not count");
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse_exclusions(&T.replace("| nand3_1 | arc B | 2.3 ps | 5 % or 2 ps |", "| nand3_1 | arc B | 2.3 ps |")).is_err());
        assert!(parse_exclusions(&T.replace("arc B", "timing B")).is_err());
        assert!(parse_exclusions(&T.replace("| nand3_1 | arc B", "| nokit_cell | arc B")).is_err());
        assert_eq!(parse_exclusions("# nothing\n").unwrap(), vec![]);
    }
}
