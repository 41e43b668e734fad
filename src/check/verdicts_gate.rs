//! The `verdicts` gate: the entries whose verdict misses (out/verdicts.json,
//! written by `irsmith validate`) against UNMET.md's table "Left out of the
//! written library", both ways, and for each listed miss its measured
//! figures (worst error, ratio, table, grid point, predicted, direct,
//! point) against its verdict's, to the digits the row prints
//! (validate::listed).
use super::gates::Outcome;
use super::unmet::ListedMiss;
use crate::flow::Paths;
use crate::readback::Readback;
use crate::validate::listed::{compare_listed, parse_listed};
use crate::validate::verdicts::{read_model_and_verdicts, VerdictsFile};
use std::fmt::Write;

/// The `verdicts` gate: the entries whose verdict misses against UNMET.md's
/// table "Left out of the written library", both ways. An entry on one
/// side only fails, named with its verdict; a listed miss whose figures
/// are not its verdict's fails, naming the row's line, the listed and the
/// measured values.
pub fn verdicts_gate(paths: &Paths) -> Result<Outcome, String> {
    let (_, v) = read_model_and_verdicts(paths)?;
    let (mf, _) = crate::flow::read_model_file(&paths.model())?;
    mf.header.sample.check_model_cells(&mf.header.cells)?;
    let listed = super::unmet::read_listed_misses(&paths.root)?;
    let not_modelled = mf.header.sample.nominal_only()?;
    let (pass, mut report) = compare_with_list_for(&v, &listed, &not_modelled)?;
    let rows = read_back_rows(&v)?;
    report.push_str(&rows.report("out/verdicts.json"));
    Ok(Outcome { gate: "verdicts".into(), pass: pass && rows.pass(), report })
}

/// Every verdict's row of UNMET.md as `irsmith validate` prints it for a
/// miss (EntryVerdict::unmet_row: the figures by
/// validate::listed::format_listed in the reports' units, the limit by
/// validate::verdicts::limit_text), read back against the verdict
/// (crate::readback, its own SI prefixes): the worst error, the predicted
/// and direct values in the unit the row names, the ratio, and the limit's
/// terms against the specification's. Every verdict, not only the misses:
/// a row printed at a wrong scale (an energy in pJ under the label fJ) is
/// caught on a run where no entry misses.
pub fn read_back_rows(v: &VerdictsFile) -> Result<Readback, String> {
    let mut r = Readback::new("its UNMET.md row as `irsmith validate` prints it");
    for vd in &v.verdicts {
        read_back_row(&mut r, vd, &vd.unmet_row()?)?;
    }
    Ok(r)
}

/// One verdict's row (`| cell | entry | figures | limit |`) read back
/// against the verdict into `r`.
pub fn read_back_row(r: &mut Readback, vd: &crate::validate::verdicts::EntryVerdict, row: &str) -> Result<(), String> {
    {
        let group = format!("{} {}", vd.cell, vd.entry);
        let cols: Vec<&str> = row.trim_matches('|').split(" | ").map(str::trim).collect();
        let [cell, entry, figures, limit] = cols.as_slice() else { return Err(format!("{group}: the row '{row}' is not | cell | entry | figures | limit |")) };
        r.word(&group, "cell", cell, &vd.cell);
        r.word(&group, "entry", entry, &vd.entry);
        let m = vd.measured_figure()?;
        let f = parse_listed(figures).map_err(|e| format!("{group}: the row's figures '{figures}' do not read: {e}"))?;
        // A timing_sense mismatch is written in the senses' codes, no unit.
        if m.base != "sense" {
            for (what, q, si) in [("worst error", Some(&f.error), Some(m.error)), ("predicted", f.predicted.as_ref(), m.predicted), ("direct", f.direct.as_ref(), m.direct)] {
                match (q, si) {
                    (Some(q), Some(si)) => r.figure(&group, what, &q.number.to_string(), &q.unit.text, si)?,
                    _ => return Err(format!("{group}: the row '{figures}' has no {what} where the verdict has one")),
                }
            }
        }
        match &f.ratio {
            Some(p) => r.figure(&group, "ratio", &p.to_string(), "", m.ratio)?,
            None => r.word(&group, "ratio", "infinite", if m.ratio.is_finite() { "finite" } else { "infinite" }),
        }
        match crate::validate::verdicts::limit_of(&vd.table) {
            Some(l) => {
                let terms = limit.split_once(" limit, ").map(|x| x.1).ok_or_else(|| format!("{group}: the limit '{limit}' is not 'the <kind> limit, <terms>'"))?;
                crate::readback::limit_terms(r, &group, "the row's", terms, l)?;
            }
            None => r.word(&group, "limit", limit, "timing_sense, exact"),
        }
    }
    Ok(())
}

/// compare_with_list, on a run that models only some cells (the CI
/// sample): a listed row of a cell in `not_modelled` has no verdict on
/// this run; it is named as not judged, neither a pass nor a miss. Every
/// other row, and every verdict, is compared both ways as always.
pub fn compare_with_list_for(v: &VerdictsFile, listed: &[ListedMiss], not_modelled: &[&str]) -> Result<(bool, String), String> {
    let (judged, unjudged): (Vec<ListedMiss>, Vec<ListedMiss>) = listed.iter().cloned().partition(|l| !not_modelled.contains(&l.exclusion.cell.as_str()));
    if let Some(vd) = v.verdicts.iter().find(|vd| not_modelled.contains(&vd.cell.as_str())) {
        return Err(format!("the verdicts hold cell {}, which this run does not model", vd.cell));
    }
    let (pass, mut report) = compare_with_list(v, &judged)?;
    for l in &unjudged {
        let _ = writeln!(report, "not judged on this run (cell {} is not modelled: sample of the CI run, README \"The CI sample\"): {} {}", l.exclusion.cell, l.exclusion.cell, l.exclusion.entry);
    }
    Ok((pass, report))
}

/// (pass, report) of the comparison of the missed verdicts with a list:
/// names both ways, then each listed miss's figures against its verdict.
pub fn compare_with_list(v: &VerdictsFile, listed: &[ListedMiss]) -> Result<(bool, String), String> {
    let missed = v.missed();
    let mut report = format!(
        "verdicts of model sha256 {} ({} entries, {} miss) against UNMET.md's table \"Left out of the written library\" ({} rows)\n",
        v.model_sha256,
        v.verdicts.len(),
        missed.len(),
        listed.len()
    );
    let mut pass = true;
    for m in &missed {
        let ex = m.exclusion()?;
        match listed.iter().find(|l| l.exclusion == ex) {
            Some(l) => match compare_listed(&l.figure, &m.measured_figure()?) {
                Ok(()) => {
                    let _ = writeln!(report, "PASS listed and its verdict misses as listed (UNMET.md line {}): {}", l.line, m.describe());
                }
                Err(e) => {
                    let _ = writeln!(report, "MISS UNMET.md line {}: {} {} is listed as {}; its verdict measures {}: {e}; the row as measured: {}", l.line, ex.cell, ex.entry, l.text, m.describe(), m.unmet_row()?);
                    pass = false;
                }
            },
            None => {
                let _ = writeln!(report, "MISS not on UNMET.md but its verdict misses: {}; its row: {}", m.describe(), m.unmet_row()?);
                pass = false;
            }
        }
    }
    for l in listed {
        match v.find(&l.exclusion) {
            Some(vd) if vd.pass => {
                let _ = writeln!(report, "MISS on UNMET.md (line {}) but its verdict passes: {}", l.line, vd.describe());
                pass = false;
            }
            Some(_) => {}
            None => {
                let _ = writeln!(report, "MISS on UNMET.md (line {}) but no verdict holds it: {} {}", l.line, l.exclusion.cell, l.exclusion.entry);
                pass = false;
            }
        }
    }
    Ok((pass, report))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::predict::model::CellModel;
    use crate::validate::entry::{Entry, Exclusion};
    use crate::validate::listed::{format_listed, parse_listed};
    use crate::validate::verdicts::tests::verdicts_for;
    use crate::validate::verdicts::verdicts_path;

    fn ex(cell: &str, e: &str) -> Exclusion {
        Exclusion { cell: cell.into(), entry: e.parse().unwrap() }
    }

    /// A listed miss as its verdict in `v` writes it, at UNMET.md line
    /// `line`.
    fn row_of(v: &VerdictsFile, cell: &str, entry: &str, line: usize) -> ListedMiss {
        let vd = v.verdicts.iter().find(|x| x.cell == cell && x.entry == entry).unwrap();
        let text = format_listed(&vd.measured_figure().unwrap()).unwrap();
        ListedMiss { line, exclusion: ex(cell, entry), figure: parse_listed(&text).unwrap(), text }
    }

    /// A listed miss with the given third column.
    fn row(cell: &str, entry: &str, line: usize, text: &str) -> ListedMiss {
        ListedMiss { line, exclusion: ex(cell, entry), figure: parse_listed(text).unwrap(), text: text.into() }
    }

    #[test]
    fn missed_entries_and_the_list_agree_or_fail_named() {
        let models = crate::validate::fixtures::models();
        let v = verdicts_for(&models, "h", &[("nand3_1", "arc B when A&C timing"), ("inv_4", "leakage when A")]);
        let both = vec![row_of(&v, "nand3_1", "arc B when A&C timing", 10), row_of(&v, "inv_4", "leakage when A", 11)];
        let (pass, rep) = compare_with_list(&v, &both).unwrap();
        assert!(pass, "{rep}");
        assert!(rep.contains("PASS listed and its verdict misses as listed (UNMET.md line 11): inv_4 leakage when A: worst error 2.200e-12"), "{rep}");
        // A miss that the list does not hold: named with the row to paste.
        let (pass, rep) = compare_with_list(&v, &both[..1]).unwrap();
        assert!(!pass);
        assert_eq!(rep.matches("MISS").count(), 1, "{rep}");
        assert!(rep.contains("MISS not on UNMET.md but its verdict misses: inv_4 leakage when A: worst error 2.200e-12"), "{rep}");
        assert!(rep.contains("its row: | inv_4 | leakage when A | 2.20 ps (1.10 x the limit): cell_fall (6,0), input transition 1.5 ns and load 0.5 fF, 10.0 ps predicted, 11.0 ps direct, at corner-01 | the delay limit, 5 % or 2 ps |"), "{rep}");
        // A listed entry whose verdict passes.
        let mut more = both.clone();
        more.push(row("nand2_1", "arc A when B internal_power", 12, "1.00 fJ (1.10 x the limit)"));
        let (pass, rep) = compare_with_list(&v, &more).unwrap();
        assert!(!pass);
        assert_eq!(rep.matches("MISS").count(), 1, "{rep}");
        assert!(rep.contains("MISS on UNMET.md (line 12) but its verdict passes: nand2_1 arc A when B internal_power: worst error 1.000e-12"), "{rep}");
    }

    /// Verdicts of each kind of table (energy, delay, leakage, pin
    /// capacitance, timing_sense), as the fixture's with other figures.
    fn verdicts_of_every_kind() -> VerdictsFile {
        let models = crate::validate::fixtures::models();
        let mut v = verdicts_for(&models, "h", &[("inv_4", "leakage when A")]);
        let kinds = [("rise_power", 1.2345e-15, 0.6, -3.25e-15, -4.4845e-15), ("leakage_power", 2.5e-12, 0.45, 1.1e-10, 1.125e-10), ("rise_capacitance", 0.02e-15, 0.1, 2.4e-15, 2.42e-15), ("timing_sense", 2.0, f64::INFINITY, -1.0, 1.0)];
        for (vd, (table, e, ratio, p, d)) in v.verdicts.iter_mut().filter(|x| x.pass).zip(kinds) {
            vd.table = table.into();
            (vd.worst_error, vd.ratio, vd.predicted, vd.direct) = (e, ratio, p, d);
            if table == "timing_sense" {
                (vd.grid, vd.index, vd.pass) = (None, None, false);
            }
        }
        v
    }

    /// Every verdict's row as `irsmith validate` prints it reads back
    /// against its verdict; an energy row printed in pJ under the label fJ
    /// (1000 times too small) or twice too large is a MISS naming the cell,
    /// the entry, the figure, the printed value, the value it should print
    /// and the ratio; a limit printed at a wrong scale too.
    #[test]
    fn every_row_reads_back_and_a_wrong_scale_is_caught() {
        let v = verdicts_of_every_kind();
        let r = read_back_rows(&v).unwrap();
        assert!(r.pass(), "{:?}", r.miss_lines());
        assert!(r.ties.len() >= 5 * v.verdicts.len() - 20, "{}", r.ties.len());
        let vd = v.verdicts.iter().find(|x| x.table == "rise_power").unwrap();
        let row = vd.unmet_row().unwrap();
        assert!(row.contains("1.23 fJ (0.60 x the limit)") && row.contains("-3.25 fJ predicted, -4.48 fJ direct") && row.ends_with("| the energy limit, 5 % or 1 fJ |"), "{row}");
        for (from, to, figure) in [("1.23 fJ (", "0.00123 fJ (", "worst error: printed 0.00123 fJ, should print 1.23450 fJ, 1004 times"), ("-4.48 fJ direct", "-8.97 fJ direct", "direct: printed -8.97 fJ, should print -4.48 fJ, 0.4999 times"), ("or 1 fJ |", "or 0.001 fJ |", "the row's limit, absolute: printed 0.001 fJ, should print 1.000 fJ, 1000 times")] {
            let mut r = Readback::new("row");
            read_back_row(&mut r, vd, &row.replacen(from, to, 1)).unwrap();
            let m = r.miss_lines();
            assert_eq!(m.len(), 1, "{to}: {m:?}");
            assert!(m[0].starts_with(&format!("MISS {} {}, row, {figure}", vd.cell, vd.entry)), "{}", m[0]);
        }
        // A row that does not read is an error, not a pass.
        let mut r = Readback::new("row");
        assert!(read_back_row(&mut r, vd, &row.replacen(" fJ (", " qJ (", 1)).is_err());
        assert!(read_back_row(&mut r, vd, "| nand2_1 | arc A when B internal_power |").is_err());
    }

    /// Two listed misses, one of them planted past the printed digits: that
    /// row fails, naming its line with the listed and the measured value,
    /// and the other passes. Just inside and just past on each side, for
    /// the worst error and for the ratio, on the measured side; one digit
    /// off up and down in the row.
    #[test]
    fn a_listed_figure_just_past_its_digits_fails_alone() {
        let models = crate::validate::fixtures::models();
        let misses = [("nand3_1", "arc B when A&C timing"), ("nand2_1", "arc A when B timing")];
        let v = verdicts_for(&models, "h", &misses);
        let rows = vec![row_of(&v, misses[0].0, misses[0].1, 20), row_of(&v, misses[1].0, misses[1].1, 21)];
        assert_eq!(rows[1].text, "2.20 ps (1.10 x the limit): cell_fall (6,0), input transition 1.5 ns and load 0.5 fF, 10.0 ps predicted, 11.0 ps direct, at corner-01");
        assert!(compare_with_list(&v, &rows).unwrap().0);
        let planted = |error: f64, ratio: f64| {
            let mut w = v.clone();
            let vd = w.verdicts.iter_mut().find(|x| x.cell == "nand2_1" && x.entry == misses[1].1).unwrap();
            vd.worst_error = error;
            vd.ratio = ratio;
            w
        };
        for (error, ratio, ok, says) in [
            (2.2049e-12, 1.1, true, ""),
            (2.1951e-12, 1.1, true, ""),
            (2.2051e-12, 1.1, false, "worst error: listed 2.20 ps, measured 2.2051 ps (2.21 at the listed digits)"),
            (2.1949e-12, 1.1, false, "worst error: listed 2.20 ps, measured 2.1949 ps (2.19 at the listed digits)"),
            (2.2e-12, 1.1049, true, ""),
            (2.2e-12, 1.0951, true, ""),
            (2.2e-12, 1.1051, false, "ratio: listed 1.10, measured 1.1051 (1.11 at the listed digits)"),
            (2.2e-12, 1.0949, false, "ratio: listed 1.10, measured 1.0949 (1.09 at the listed digits)"),
        ] {
            let (pass, rep) = compare_with_list(&planted(error, ratio), &rows).unwrap();
            assert_eq!(pass, ok, "{error} {ratio}: {rep}");
            assert!(rep.contains("PASS listed and its verdict misses as listed (UNMET.md line 20): nand3_1"), "{rep}");
            if !ok {
                let miss: Vec<&str> = rep.lines().filter(|l| l.starts_with("MISS")).collect();
                assert_eq!(miss.len(), 1, "{rep}");
                assert!(miss[0].starts_with("MISS UNMET.md line 21: nand2_1 arc A when B timing is listed as 2.20 ps (1.10 x the limit)") && miss[0].contains(says), "{error} {ratio}: {}", miss[0]);
            }
        }
        for (from, to, says) in [("2.20 ps", "2.21 ps", "worst error: listed 2.21 ps, measured 2.2000 ps"), ("2.20 ps", "2.19 ps", "worst error: listed 2.19 ps"), ("(1.10 x", "(1.11 x", "ratio: listed 1.11, measured 1.1000"), ("(1.10 x", "(1.09 x", "ratio: listed 1.09")] {
            let mut r = rows.clone();
            r[1] = row("nand2_1", misses[1].1, 21, &rows[1].text.replacen(from, to, 1));
            let (pass, rep) = compare_with_list(&v, &r).unwrap();
            assert!(!pass && rep.lines().filter(|l| l.starts_with("MISS")).count() == 1, "{to}: {rep}");
            assert!(rep.contains("MISS UNMET.md line 21: nand2_1") && rep.contains(says), "{to}: {rep}");
        }
    }

    /// The miss the issue tried: a listed nand2_1 rise_power, then the same
    /// value multiplied by 1000 at a held-out point. With the row written
    /// from the first run's verdict the gate passes; the second run's
    /// verdict, with the row unchanged, fails the gate naming the row's
    /// line, the listed and the measured figures, and the row as measured.
    #[test]
    fn a_listed_miss_whose_figures_changed_fails() {
        use crate::sim::result::CellResult;
        use crate::validate::fixtures::{gate_case, models};
        let entry = "arc A when B internal_power";
        let plant = |f: f64| {
            move |s: &str, rs: &mut Vec<CellResult>| {
                if s == "holdout" {
                    rs.iter_mut().filter(|r| r.cell == "nand2_1").nth(5).unwrap().arcs[0].rise_power.values[6][6] *= f;
                }
            }
        };
        let kit = crate::deck::Kit::locate("sky130A").unwrap();
        let unmet = |c: &crate::validate::fixtures::GateCase, rows: &[&str]| {
            let mut t = String::from("# UNMET\n\n## Left out of the written library\n\n| cell | entry | measured worst error | limit |\n|---|---|---|---|\n");
            for r in rows {
                t.push_str(r);
                t.push('\n');
            }
            std::fs::write(c.paths.root.join("UNMET.md"), t).unwrap();
        };
        let first = gate_case("listed-x2", &[], &models(), &plant(2.0), true);
        let (_, v) = read_model_and_verdicts(&first.paths).unwrap();
        let vd = v.verdicts.iter().find(|x| x.cell == "nand2_1" && x.entry == entry).unwrap();
        assert!(!vd.pass && vd.table == "rise_power", "{}", vd.describe());
        let listed = vd.unmet_row().unwrap();
        unmet(&first, &[&listed]);
        let o = crate::check::gates::run_one(&first.paths, &kit, "verdicts", 1);
        assert!(o.pass, "{}", o.report);
        let again = gate_case("listed-x1000", &[&listed], &models(), &plant(1000.0), true);
        let o = crate::check::gates::run_one(&again.paths, &kit, "verdicts", 1);
        assert!(!o.pass, "{}", o.report);
        let (_, w) = read_model_and_verdicts(&again.paths).unwrap();
        let now = w.verdicts.iter().find(|x| x.cell == "nand2_1" && x.entry == entry).unwrap().unmet_row().unwrap();
        assert_ne!(now, listed);
        let miss: Vec<&str> = o.report.lines().filter(|l| l.starts_with("MISS")).collect();
        assert_eq!(miss.len(), 1, "{}", o.report);
        assert!(miss[0].starts_with("MISS UNMET.md line 7: nand2_1 arc A when B internal_power is listed as ") && miss[0].contains("worst error: listed") && miss[0].contains("ratio: listed") && miss[0].ends_with(&format!("the row as measured: {now}")), "{}", miss[0]);
    }

    /// The gate on files: agreement, a miss on one side only (each way), a
    /// UNMET row that does not parse (its entry, its figures, a unit of
    /// another kind), garbled or missing verdicts, and verdicts made for
    /// another model.
    #[test]
    fn verdicts_gate_compares_the_files_both_ways() {
        use crate::validate::fixtures::{gate_case, models};
        use crate::sim::result::CellResult;
        let plant = |s: &str, rs: &mut Vec<CellResult>| {
            if s == "corners" {
                let r = rs.iter_mut().filter(|r| r.cell == "nand3_1").nth(2).unwrap();
                r.arcs[1].cell_fall.values[0][0] -= 2.5e-12;
            }
        };
        let row = "| nand3_1 | arc B when A&C timing | 2.50 ps (1.25 x the limit): cell_fall (0,0), at corner-02 | the delay limit, 5 % or 2 ps |";
        let c = gate_case("vgate", &[row], &models(), &plant, true);
        let kit = crate::deck::Kit::locate("sky130A").unwrap();
        let run = || crate::check::gates::run_one(&c.paths, &kit, "verdicts", 1);
        let unmet = |rows: &[&str]| {
            let mut t = String::from("# UNMET\n\n## Left out of the written library\n\n| cell | entry | measured worst error | limit |\n|---|---|---|---|\n");
            for r in rows {
                t.push_str(r);
                t.push('\n');
            }
            std::fs::write(c.paths.root.join("UNMET.md"), t).unwrap();
        };
        let o = run();
        assert!(o.pass, "{}", o.report);
        assert!(o.report.contains("PASS listed and its verdict misses as listed (UNMET.md line 7): nand3_1 arc B when A&C timing: worst error 2.500e-12 s"), "{}", o.report);
        // The miss is not listed.
        unmet(&[]);
        let o = run();
        assert!(!o.pass && o.report.contains("MISS not on UNMET.md but its verdict misses: nand3_1 arc B when A&C timing: worst error 2.500e-12 s (allowed 2.000e-12 s, ratio 1.250) in cell_fall (0,0)"), "{}", o.report);
        // Listed, but the verdict passes.
        unmet(&[row, "| inv_4 | leakage when A | 9.00 pA (1.80 x the limit) | the leakage limit, 5 % or 1 pA |"]);
        let o = run();
        assert!(!o.pass && o.report.contains("MISS on UNMET.md (line 8) but its verdict passes: inv_4 leakage when A: worst error"), "{}", o.report);
        assert_eq!(o.report.matches("MISS").count(), 1, "{}", o.report);
        // Listed at another grid point or point: a MISS naming both.
        for (from, to, says) in [("(0,0)", "(0,1)", "grid point: listed [0, 1], measured [0, 0]"), ("corner-02", "corner-01", "point: listed corner-01, measured corner-02")] {
            unmet(&[&row.replacen(from, to, 1)]);
            let o = run();
            assert!(!o.pass && o.report.contains("MISS UNMET.md line 7: nand3_1 arc B when A&C timing") && o.report.contains(says), "{to}: {}", o.report);
        }
        // A row that does not parse: the gate cannot run, naming the line.
        for bad in [
            "| inv_4 | arc A | 2.00 ps (1.00 x the limit) | 5 % or 2 ps |",
            "| nand3_1 | arc B when A&C timing | 2.5 ps at the dVth corners | the delay limit, 5 % or 2 ps |",
            "| nand3_1 | arc B when A&C timing | 2.50 pA (1.25 x the limit) | the delay limit, 5 % or 2 ps |",
        ] {
            unmet(&[bad]);
            let o = run();
            assert!(!o.pass && o.report.contains("could not run") && o.report.contains("UNMET.md line 7"), "{bad}: {}", o.report);
        }
        unmet(&[row]);
        assert!(run().pass);
        // Verdicts made for another model.json.
        let model = std::fs::read_to_string(c.paths.model()).unwrap();
        std::fs::write(c.paths.model(), format!("{model}\n")).unwrap();
        let o = run();
        assert!(!o.pass && o.report.contains("could not run") && o.report.contains("made for another model.json") && o.report.contains("run irsmith validate"), "{}", o.report);
        std::fs::write(c.paths.model(), &model).unwrap();
        // Garbled, then missing.
        let vp = verdicts_path(&c.paths);
        let text = std::fs::read_to_string(&vp).unwrap();
        std::fs::write(&vp, &text[..text.len() / 2]).unwrap();
        let o = run();
        assert!(!o.pass && o.report.contains("could not run") && o.report.contains("not a verdicts file"), "{}", o.report);
        std::fs::remove_file(&vp).unwrap();
        let o = run();
        assert!(!o.pass && o.report.contains("could not run") && o.report.contains("run irsmith validate"), "{}", o.report);
    }

    /// On a run of the CI sample, a listed row of a cell the run does not
    /// model is named as not judged (neither pass nor miss); a listed row
    /// of a modelled cell is compared both ways as always; a verdict of a
    /// cell the run does not model is an error.
    #[test]
    fn a_sample_run_names_the_listed_rows_it_cannot_judge() {
        let models = crate::validate::fixtures::models();
        let sample: Vec<CellModel> = models.iter().filter(|m| crate::scope::CI_SAMPLE.contains(&m.cell.as_str())).cloned().collect();
        let latch_row = row("dlxtp_1", "constraint D setup_falling", 30, "3.93 ps (1.97 x the limit)");
        assert_eq!(latch_row.exclusion.entry, Entry::Constraint("D setup_falling".into()));
        let v = verdicts_for(&sample, &"ab".repeat(32), &[]);
        let (pass, r) = compare_with_list_for(&v, std::slice::from_ref(&latch_row), &["dlxtp_1", "mux2i_1"]).unwrap();
        assert!(pass && r.contains("not judged on this run") && r.contains("dlxtp_1 constraint D setup_falling"), "{r}");
        // Without the sample the same row is a miss: no verdict holds it.
        let (pass, r) = compare_with_list_for(&v, std::slice::from_ref(&latch_row), &[]).unwrap();
        assert!(!pass && r.contains("no verdict holds it"), "{r}");
        // A modelled cell's listed row whose verdict passes still fails.
        let inv_row = row("inv_4", "leakage when A", 31, "9.00 pA (1.80 x the limit)");
        let (pass, _) = compare_with_list_for(&v, &[latch_row.clone(), inv_row], &["dlxtp_1"]).unwrap();
        assert!(!pass);
        // A verdict of a cell the run does not model.
        let all = verdicts_for(&models, &"ab".repeat(32), &[]);
        assert!(compare_with_list_for(&all, &[latch_row], &["dlxtp_1"]).unwrap_err().contains("dlxtp_1"));
    }
}
