//! The `verdicts` gate: the entries whose verdict misses (out/verdicts.json,
//! written by `irsmith validate`) against UNMET.md's table "Left out of the
//! written library", both ways.
use super::gates::Outcome;
use crate::flow::Paths;
use crate::validate::entry::Exclusion;
use crate::validate::verdicts::{read_model_and_verdicts, VerdictsFile};
use std::fmt::Write;

/// The `verdicts` gate: the entries whose verdict misses against UNMET.md's
/// table "Left out of the written library", both ways. An entry on one
/// side only fails, named with its verdict.
pub fn verdicts_gate(paths: &Paths) -> Result<Outcome, String> {
    let (_, v) = read_model_and_verdicts(paths)?;
    let (mf, _) = crate::flow::read_model_file(&paths.model())?;
    mf.header.sample.check_model_cells(&mf.header.cells)?;
    let listed = super::unmet::read_exclusions(&paths.root)?;
    let not_modelled = mf.header.sample.nominal_only()?;
    let (pass, report) = compare_with_list_for(&v, &listed, &not_modelled)?;
    Ok(Outcome { gate: "verdicts".into(), pass, report })
}

/// compare_with_list, on a run that models only some cells (the CI
/// sample): a listed row of a cell in `not_modelled` has no verdict on
/// this run; it is named as not judged, neither a pass nor a miss. Every
/// other row, and every verdict, is compared both ways as always.
pub fn compare_with_list_for(v: &VerdictsFile, listed: &[Exclusion], not_modelled: &[&str]) -> Result<(bool, String), String> {
    let (judged, unjudged): (Vec<Exclusion>, Vec<Exclusion>) = listed.iter().cloned().partition(|l| !not_modelled.contains(&l.cell.as_str()));
    if let Some(vd) = v.verdicts.iter().find(|vd| not_modelled.contains(&vd.cell.as_str())) {
        return Err(format!("the verdicts hold cell {}, which this run does not model", vd.cell));
    }
    let (pass, mut report) = compare_with_list(v, &judged)?;
    for l in &unjudged {
        let _ = writeln!(report, "not judged on this run (cell {} is not modelled: sample of the CI run, README \"The CI sample\"): {} {}", l.cell, l.cell, l.entry);
    }
    Ok((pass, report))
}

/// (pass, report) of the comparison of the missed verdicts with a list.
pub fn compare_with_list(v: &VerdictsFile, listed: &[Exclusion]) -> Result<(bool, String), String> {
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
        if listed.contains(&ex) {
            let _ = writeln!(report, "PASS listed and its verdict misses: {}", m.describe());
        } else {
            let _ = writeln!(report, "MISS not on UNMET.md but its verdict misses: {}", m.describe());
            pass = false;
        }
    }
    for l in listed {
        match v.find(l) {
            Some(vd) if vd.pass => {
                let _ = writeln!(report, "MISS on UNMET.md but its verdict passes: {}", vd.describe());
                pass = false;
            }
            Some(_) => {}
            None => {
                let _ = writeln!(report, "MISS on UNMET.md but no verdict holds it: {} {}", l.cell, l.entry);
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
    use crate::validate::entry::Entry;
    use crate::validate::verdicts::tests::verdicts_for;
    use crate::validate::verdicts::verdicts_path;

    fn ex(cell: &str, e: &str) -> Exclusion {
        Exclusion { cell: cell.into(), entry: e.parse().unwrap() }
    }

    #[test]
    fn missed_entries_and_the_list_agree_or_fail_named() {
        let models = crate::validate::fixtures::models();
        let v = verdicts_for(&models, "h", &[("nand3_1", "arc B when A&C timing"), ("inv_4", "leakage when A")]);
        let both = vec![ex("nand3_1", "arc B when A&C timing"), ex("inv_4", "leakage when A")];
        let (pass, rep) = compare_with_list(&v, &both).unwrap();
        assert!(pass, "{rep}");
        // A miss that the list does not hold.
        let (pass, rep) = compare_with_list(&v, &both[..1]).unwrap();
        assert!(!pass);
        assert_eq!(rep.matches("MISS").count(), 1, "{rep}");
        assert!(rep.contains("MISS not on UNMET.md but its verdict misses: inv_4 leakage when A: worst error 2.200e-12"), "{rep}");
        // A listed entry whose verdict passes.
        let mut more = both.clone();
        more.push(ex("nand2_1", "arc A when B internal_power"));
        let (pass, rep) = compare_with_list(&v, &more).unwrap();
        assert!(!pass);
        assert_eq!(rep.matches("MISS").count(), 1, "{rep}");
        assert!(rep.contains("MISS on UNMET.md but its verdict passes: nand2_1 arc A when B internal_power: worst error 1.000e-12"), "{rep}");
    }

    /// The gate on files: agreement, a miss on one side only (each way), a
    /// UNMET row that does not parse, garbled or missing verdicts, and
    /// verdicts made for another model.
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
        let row = "| nand3_1 | arc B when A&C timing | 2.5 ps at the dVth corners | 5 % or 2 ps |";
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
        assert!(o.report.contains("PASS listed and its verdict misses: nand3_1 arc B when A&C timing: worst error 2.500e-12 s"), "{}", o.report);
        // The miss is not listed.
        unmet(&[]);
        let o = run();
        assert!(!o.pass && o.report.contains("MISS not on UNMET.md but its verdict misses: nand3_1 arc B when A&C timing: worst error 2.500e-12 s (allowed 2.000e-12 s, ratio 1.250) in cell_fall (0,0)"), "{}", o.report);
        // Listed, but the verdict passes.
        unmet(&[row, "| inv_4 | leakage when A | 9 % | 5 % or 1 pA |"]);
        let o = run();
        assert!(!o.pass && o.report.contains("MISS on UNMET.md but its verdict passes: inv_4 leakage when A: worst error"), "{}", o.report);
        assert_eq!(o.report.matches("MISS").count(), 1, "{}", o.report);
        // A row that does not parse: the gate cannot run.
        unmet(&[row, "| inv_4 | arc A | 2 ps | 5 % or 2 ps |"]);
        let o = run();
        assert!(!o.pass && o.report.contains("could not run") && o.report.contains("UNMET.md line"), "{}", o.report);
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
        let ex = |c: &str, e: Entry| Exclusion { cell: c.into(), entry: e };
        let latch_row = ex("dlxtp_1", Entry::Constraint("D setup_falling".into()));
        let v = verdicts_for(&sample, &"ab".repeat(32), &[]);
        let (pass, r) = compare_with_list_for(&v, &[latch_row.clone()], &["dlxtp_1", "mux2i_1"]).unwrap();
        assert!(pass && r.contains("not judged on this run") && r.contains("dlxtp_1 constraint D setup_falling"), "{r}");
        // Without the sample the same row is a miss: no verdict holds it.
        let (pass, r) = compare_with_list_for(&v, &[latch_row.clone()], &[]).unwrap();
        assert!(!pass && r.contains("no verdict holds it"), "{r}");
        // A modelled cell's listed row whose verdict passes still fails.
        let inv_row = ex("inv_4", Entry::Leakage("A".into()));
        let (pass, _) = compare_with_list_for(&v, &[latch_row.clone(), inv_row], &["dlxtp_1"]).unwrap();
        assert!(!pass);
        // A verdict of a cell the run does not model.
        let all = verdicts_for(&models, &"ab".repeat(32), &[]);
        assert!(compare_with_list_for(&all, &[latch_row], &["dlxtp_1"]).unwrap_err().contains("dlxtp_1"));
    }
}
