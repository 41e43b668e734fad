//! UNMET.md's table "Left out of the written library": the entries whose
//! surrogate misses, listed by name with their measured figures (the form
//! of validate::listed). The list is not read by `predict` (its verdicts,
//! out/verdicts.json, decide what is left out); the `verdicts` gate
//! compares it with them both ways and each row's figures with its
//! verdict's, and the held-out and corner gates read it to tell a listed
//! miss from one that is not on the list.
use crate::validate::entry::{Entry, Exclusion};
use crate::validate::listed::{parse_listed, ListedFigure};

pub const SECTION: &str = "## Left out of the written library";

/// The rows of the four-column table under `section` (its heading line):
/// (line number, the four cells). The column-name row and the rule row are
/// skipped; a row of another width is an error naming `columns`.
pub(crate) fn section_rows<'a>(text: &'a str, section: &str, columns: &str) -> Result<Vec<(usize, Vec<&'a str>)>, String> {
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

/// One row of the table under SECTION: an entry left out, with the
/// figures its third column gives (the verdicts gate compares them with
/// the run's verdict).
#[derive(Clone, Debug, PartialEq)]
pub struct ListedMiss {
    /// UNMET.md's line number of the row.
    pub line: usize,
    pub exclusion: Exclusion,
    /// The third column as written.
    pub text: String,
    pub figure: ListedFigure,
}

/// The SI base units an entry's measured values may be in: a timing entry's
/// worst item is a delay or transition (s) or its timing_sense.
fn entry_bases(e: &Entry) -> &'static [&'static str] {
    match e {
        Entry::Leakage(_) => &["A"],
        Entry::Timing(_) => &["s", "sense"],
        Entry::InternalPower(_) | Entry::InputPower(_) => &["J"],
        Entry::PinCapacitance(_) => &["F"],
        Entry::Constraint(_) => &["s"],
    }
}

/// Read the table under SECTION: rows `| cell | entry | measured worst
/// error | limit |` with an entry name of [`Entry`] and the measured
/// figures in the form validate::listed reads, each value in a unit of the
/// entry's kind. A row that does not read is an error naming its line; a
/// missing section is an empty list.
pub fn parse_listed_misses(text: &str) -> Result<Vec<ListedMiss>, String> {
    let mut out: Vec<ListedMiss> = Vec::new();
    for (n, cells) in section_rows(text, SECTION, "| cell | entry | measured worst error | limit |")? {
        let cell = cells[0].trim_matches('`').to_string();
        let entry: Entry = cells[1].trim_matches('`').parse().map_err(|e| format!("UNMET.md line {n}: {e}"))?;
        if crate::cells::find(&cell).is_none() {
            return Err(format!("UNMET.md line {n}: unknown cell '{cell}'"));
        }
        let ex = Exclusion { cell, entry };
        if out.iter().any(|l| l.exclusion == ex) {
            return Err(format!("UNMET.md line {n}: {} {} is listed twice", ex.cell, ex.entry));
        }
        let figure = parse_listed(cells[2]).map_err(|e| format!("UNMET.md line {n}: {} {}: {e}", ex.cell, ex.entry))?;
        let bases = entry_bases(&ex.entry);
        let quantities = [("worst error", Some(&figure.error)), ("predicted", figure.predicted.as_ref()), ("direct", figure.direct.as_ref())];
        for (what, q) in quantities {
            if let Some(q) = q.filter(|q| !bases.contains(&q.unit.base)) {
                return Err(format!("UNMET.md line {n}: {} {}: {what} {q} is in {}, a value in {}; this entry's values are in {}", ex.cell, ex.entry, q.unit.text, q.unit.base, bases.join(" or ")));
            }
        }
        out.push(ListedMiss { line: n, exclusion: ex, text: cells[2].to_string(), figure });
    }
    Ok(out)
}

/// The entries of parse_listed_misses (every row read in full).
pub fn parse_exclusions(text: &str) -> Result<Vec<Exclusion>, String> {
    Ok(parse_listed_misses(text)?.into_iter().map(|l| l.exclusion).collect())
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

pub fn read_listed_misses(root: &std::path::Path) -> Result<Vec<ListedMiss>, String> {
    let p = root.join("UNMET.md");
    let t = std::fs::read_to_string(&p).map_err(|e| format!("cannot read {}: {e}", p.display()))?;
    parse_listed_misses(&t)
}

pub fn read_exclusions(root: &std::path::Path) -> Result<Vec<Exclusion>, String> {
    Ok(read_listed_misses(root)?.into_iter().map(|l| l.exclusion).collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::validate::entry::{leakage_left_out, timing_left_out};

    const T: &str = "# x\n## Other\n| a | b | c | d |\n| inv_4 | arc A timing | 1 | 2 |\n## Left out of the written library\ntext\n| cell | entry | worst error | limit |\n|---|---|---|---|\n| inv_4 | leakage when A | 8.6 pA (1.72 x the limit): leakage_power, 108.6 pA predicted, 100.0 pA direct, at hold-03 | 5 % or 1 pA |\n| nand3_1 | arc B timing | 2.30 ps (1.15 x the limit) | 5 % or 2 ps |\n## Next\n| inv_4 | arc A timing | 1 | 2 |\n";

    #[test]
    fn reads_only_its_section() {
        let e = parse_exclusions(T).unwrap();
        assert_eq!(e.len(), 2);
        assert!(leakage_left_out(&e, "inv_4", "A"));
        assert!(!leakage_left_out(&e, "inv_4", "!A"));
        assert!(timing_left_out(&e, "nand3_1", "B"));
        assert!(!timing_left_out(&e, "inv_4", "A"), "rows of other sections do not count");
    }

    const K: &str = "# x\n## Left out of the written library\n| cell | entry | worst error | limit |\n|---|---|---|---|\n| inv_4 | arc A timing | 3 ps (1.5 x the limit) | 2 |\n## Kit agreement per table class\ntext\n| cell | class | median error | bound |\n|---|---|---|---|\n| nand3_1 | fall_power | 58.1 % (hvt 57.0 %) | the specification's 40 % |\n| inv_4 | cell_rise | 31.4 % | 25 % |\n## Next\n| nand2_1 | cell_fall | 9 % | 25 % |\n";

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

    /// Each row's figures are read with its line; the rows of other
    /// sections are not.
    #[test]
    fn reads_each_rows_figures() {
        let l = parse_listed_misses(T).unwrap();
        assert_eq!(l.iter().map(|l| l.line).collect::<Vec<_>>(), [9, 10]);
        assert_eq!((l[0].figure.error.number.value, l[0].figure.error.unit.base, l[0].figure.point.as_deref()), (8.6, "A", Some("hold-03")));
        assert_eq!(l[1].text, "2.30 ps (1.15 x the limit)");
        assert_eq!(l[1].figure.ratio.map(|r| r.value), Some(1.15));
    }

    /// A third column that does not read, or a value in a unit of another
    /// kind than the entry's (ps for a leakage, fJ for a timing group, pA
    /// for a constraint, a sense for an internal_power), fails naming the
    /// line and the row's entry.
    #[test]
    fn garbled_figures_or_a_unit_of_another_kind_fail() {
        let row = "| nand3_1 | arc B timing | 2.30 ps (1.15 x the limit) | 5 % or 2 ps |";
        for (to, says) in [
            ("| nand3_1 | arc B timing | 2.3 ps | 5 % or 2 ps |", "is not"),
            ("| nand3_1 | arc B timing | 2,30 ps (1.15 x the limit) | 5 % or 2 ps |", "worst error"),
            ("| nand3_1 | arc B timing | 2.30 ps (1.15 x the limit): cell_fall (a,b) | 5 % or 2 ps |", "grid point"),
            ("| nand3_1 | arc B timing | 2.30 fJ (1.15 x the limit) | 5 % or 2 ps |", "worst error 2.30 fJ is in fJ, a value in J; this entry's values are in s or sense"),
            ("| nand3_1 | arc B timing | 2.30 ps (1.15 x the limit): cell_fall, 4 pA predicted | 5 % or 2 ps |", "predicted 4 pA is in pA"),
            ("| nand3_1 | leakage when A&B&C | 2.30 ps (1.15 x the limit) | 5 % or 1 pA |", "this entry's values are in A"),
            ("| nand3_1 | arc B internal_power | 2 sense (infinite x the limit) | 5 % or 1 fJ |", "this entry's values are in J"),
            ("| dlxtp_1 | constraint D setup_falling | 3.93 pA (1.97 x the limit) | 5 % or 2 ps |", "this entry's values are in s"),
            ("| nand3_1 | pin A capacitance | 0.01 fJ (1.20 x the limit) | 5 % |", "this entry's values are in F"),
        ] {
            let e = parse_listed_misses(&T.replace(row, to)).unwrap_err();
            assert!(e.starts_with("UNMET.md line 10: ") && e.contains(says), "{to}: {e}");
            assert!(parse_exclusions(&T.replace(row, to)).is_err(), "{to}");
        }
        // The kinds that are the entry's read: a timing group's sense, a
        // pin capacitance in fF, another prefix of the entry's unit.
        for to in ["| nand3_1 | arc B timing | 2 sense (infinite x the limit): timing_sense | 5 % or 2 ps |", "| nand3_1 | pin A capacitance | 0.01 fF (1.20 x the limit) | 5 % |", "| nand3_1 | arc B timing | 0.0023 ns (1.15 x the limit) | 5 % or 2 ps |"] {
            parse_listed_misses(&T.replace(row, to)).unwrap_or_else(|e| panic!("{to}: {e}"));
        }
    }

    /// The project's UNMET.md reads, and its dlxtp_1 row, as the run of
    /// 2026-12-19 wrote it, agrees with a verdict of those figures; the row
    /// the verdict writes (`irsmith validate` prints it) reads back to the
    /// same figures and passes against the verdict.
    #[test]
    fn the_projects_list_reads_and_a_verdicts_row_reads_back() {
        use crate::validate::listed::compare_listed;
        use crate::validate::verdicts::{EntryVerdict, PointRef};
        let text = std::fs::read_to_string(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("UNMET.md")).unwrap();
        let listed = parse_listed_misses(&text).unwrap();
        let row = listed.iter().find(|l| l.exclusion.cell == "dlxtp_1" && l.exclusion.entry.to_string() == "constraint D setup_falling").expect("the dlxtp_1 row");
        let hold05 = crate::flow::point_set("holdout").unwrap().into_iter().find(|p| p.name == "hold-05").unwrap();
        let v = EntryVerdict {
            cell: "dlxtp_1".into(),
            entry: "constraint D setup_falling".into(),
            // The verdict of the run of 2026-12-19, evening (out/verdicts.json
            // of `make`, reports/irsmith.md), whose row UNMET.md holds.
            items: 432,
            worst_error: 3.9342e-12,
            allowed: 2e-12,
            ratio: 1.96710,
            table: "rise_constraint".into(),
            grid: Some([2, 2]),
            index: Some([1.5e-9, 1.5e-9]),
            predicted: 4.2536e-12,
            direct: 0.3194e-12,
            point: PointRef { set: "holdout".into(), name: hold05.name, coded: hold05.point },
            pass: false,
        };
        let m = v.measured_figure().unwrap();
        compare_listed(&row.figure, &m).unwrap();
        let written = v.unmet_row().unwrap();
        assert_eq!(written, "| dlxtp_1 | constraint D setup_falling | 3.93 ps (1.97 x the limit): rise_constraint (2,2), GATE and D at 1.5 ns, 4.25 ps predicted, 0.319 ps direct, at hold-05 | the delay limit, 5 % or 2 ps |");
        let back = parse_listed_misses(&format!("## Left out of the written library\n| cell | entry | measured worst error | limit |\n|---|---|---|---|\n{written}\n")).unwrap();
        assert_eq!(back[0].exclusion, row.exclusion);
        compare_listed(&back[0].figure, &m).unwrap();
        // A grid point or a point other than the project's row names fails.
        for other in [EntryVerdict { grid: Some([2, 1]), ..v.clone() }, EntryVerdict { point: PointRef { name: "hold-06".into(), ..v.point.clone() }, ..v.clone() }] {
            assert!(compare_listed(&row.figure, &other.measured_figure().unwrap()).is_err());
        }
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse_exclusions(&T.replace("| nand3_1 | arc B timing | 2.30 ps (1.15 x the limit) | 5 % or 2 ps |", "| nand3_1 | arc B timing | 2.30 ps (1.15 x the limit) |")).is_err());
        assert!(parse_exclusions(&T.replace("arc B timing", "timing B")).is_err());
        assert!(parse_exclusions(&T.replace("arc B timing", "arc B")).is_err(), "the old name of an arc entry is not read");
        assert!(parse_exclusions(&T.replace("| nand3_1 | arc B", "| nokit_cell | arc B")).is_err());
        assert!(parse_exclusions(&T.replace("| nand3_1 | arc B timing", "| inv_4 | leakage when A")).is_err(), "a row listed twice");
        assert_eq!(parse_exclusions("# nothing\n").unwrap(), vec![]);
    }
}
