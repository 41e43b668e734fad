//! UNMET.md's table "Left out of the written library": the entries whose
//! surrogate misses, listed by name with their measured error. The list is
//! not read by `predict` (its verdicts, out/verdicts.json, decide what is
//! left out); the `verdicts` gate compares it with them both ways, and the
//! held-out and corner gates read it to tell a listed miss from one that
//! is not on the list.
use crate::validate::entry::{Entry, Exclusion};

pub const SECTION: &str = "## Left out of the written library";

/// The rows of the four-column table under `section` (its heading line):
/// (line number, the four cells). The column-name row and the rule row are
/// skipped; a row of another width is an error naming `columns`.
fn section_rows<'a>(text: &'a str, section: &str, columns: &str) -> Result<Vec<(usize, Vec<&'a str>)>, String> {
    let mut out = Vec::new();
    let mut in_section = false;
    let mut header_seen = false;
    for (n, line) in text.lines().enumerate() {
        let l = line.trim();
        if l.starts_with("## ") {
            in_section = l == section;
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
            return Err(format!("UNMET.md line {} ({section}): expected {columns}, found {l}", n + 1));
        }
        out.push((n + 1, cells));
    }
    Ok(out)
}

/// Read the table under SECTION: rows `| cell | entry | worst error | limit |`
/// with an entry name of [`Entry`]. A row that does not read is an error; a
/// missing section is an empty list.
pub fn parse_exclusions(text: &str) -> Result<Vec<Exclusion>, String> {
    let mut out = Vec::new();
    for (n, cells) in section_rows(text, SECTION, "| cell | entry | worst error | limit |")? {
        let cell = cells[0].trim_matches('`').to_string();
        let entry: Entry = cells[1].trim_matches('`').parse().map_err(|e| format!("UNMET.md line {n}: {e}"))?;
        if crate::cells::find(&cell).is_none() {
            return Err(format!("UNMET.md line {n}: unknown cell '{cell}'"));
        }
        let ex = Exclusion { cell, entry };
        if out.contains(&ex) {
            return Err(format!("UNMET.md line {n}: {} {} is listed twice", ex.cell, ex.entry));
        }
        out.push(ex);
    }
    Ok(out)
}

/// The section of UNMET.md that lists kit-agreement misses per table class.
pub const KIT_SECTION: &str = "## Kit agreement per table class";

/// One listed kit miss: a table class of a cell whose median error against
/// the kit's tables misses its bound, with the median the list gives.
#[derive(Clone, Debug, PartialEq)]
pub struct KitMiss {
    pub cell: String,
    pub class: String,
    /// The measured median, in percent, as the row writes it.
    pub median_pct: f64,
}

/// Read the table under KIT_SECTION: rows `| cell | class | median error |
/// bound |` with a known cell, a class of the kit gate (a Liberty table
/// class or an input-pin power class) and the median error
/// written as `<number> %` first in its column. A row that does not read is
/// an error; a missing section is an empty list.
pub fn parse_kit_misses(text: &str) -> Result<Vec<KitMiss>, String> {
    let mut out = Vec::new();
    for (n, cells) in section_rows(text, KIT_SECTION, "| cell | class | median error | bound |")? {
        let at = || format!("UNMET.md line {n} ({KIT_SECTION})");
        let cell = cells[0].trim_matches('`').to_string();
        if crate::cells::find(&cell).is_none() {
            return Err(format!("{}: unknown cell '{cell}'", at()));
        }
        let class = cells[1].trim_matches('`').to_string();
        if !super::kit_gate::KIT_CLASSES.contains(&class.as_str()) {
            return Err(format!("{}: '{class}' is not a class the kit gate judges", at()));
        }
        let median_pct = cells[2]
            .split_once('%')
            .and_then(|(v, _)| v.trim().parse::<f64>().ok())
            .filter(|v| v.is_finite() && *v >= 0.0)
            .ok_or_else(|| format!("{}: median error '{}' does not start with '<number> %'", at(), cells[2]))?;
        out.push(KitMiss { cell, class, median_pct });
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
    use crate::validate::entry::{leakage_left_out, timing_left_out};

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

    const K: &str = "# x\n## Left out of the written library\n| cell | entry | worst error | limit |\n|---|---|---|---|\n| inv_4 | arc A timing | 1 | 2 |\n## Kit agreement per table class\ntext\n| cell | class | median error | bound |\n|---|---|---|---|\n| nand3_1 | fall_power | 58.1 % (hvt 57.0 %) | the specification's 40 % |\n| inv_4 | cell_rise | 31.4 % | 25 % |\n## Next\n| nand2_1 | cell_fall | 9 % | 25 % |\n";

    #[test]
    fn reads_the_kit_misses_of_its_section_only() {
        let k = parse_kit_misses(K).unwrap();
        assert_eq!(
            k,
            vec![
                KitMiss { cell: "nand3_1".into(), class: "fall_power".into(), median_pct: 58.1 },
                KitMiss { cell: "inv_4".into(), class: "cell_rise".into(), median_pct: 31.4 }
            ]
        );
        assert_eq!(parse_kit_misses("# nothing\n").unwrap(), vec![]);
        // The input-pin power classes of the kit gate are listed the same way.
        let k = parse_kit_misses(&K.replace("| inv_4 | cell_rise | 31.4 %", "| o21ai_1 | input_rise_power | 31.4 %")).unwrap();
        assert_eq!(k[1], KitMiss { cell: "o21ai_1".into(), class: "input_rise_power".into(), median_pct: 31.4 });
        assert_eq!(parse_exclusions(K).unwrap().len(), 1, "the kit rows are not exclusions");
    }

    #[test]
    fn garbled_kit_miss_rows_fail() {
        for (from, to) in [("| 58.1 % (hvt 57.0 %) |", "| 58.1 |"), ("| 58.1 %", "| about 58 %"), ("fall_power", "fall_energy"), ("fall_power", "input_power"), ("| nand3_1 |", "| nokit_cell |"), ("| 31.4 % | 25 % |", "| 31.4 % |")] {
            assert!(parse_kit_misses(&K.replace(from, to)).is_err(), "{from} -> {to}");
        }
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
