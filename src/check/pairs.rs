//! The `pairs` gate: the pair fits (crate::pairs, out/reports/pairs.json)
//! judged again from what the file holds.
//!
//! - Every cell of the model's pair scope holds a fit of every response of
//!   its nominal run on each of the three pairs.
//! - Direct check: each fit's coefficients, as written, evaluated at its
//!   plane's off-grid check points (results/pairs-check.json) from the
//!   nominal run's value (results/nominal.json), against those direct runs
//!   under the specification's held-out limits ("Proof"). A fit in the
//!   tables that misses fails the gate; a fit left out must miss, and must
//!   stand on UNMET.md's "Pair fits left out" with the figures this gate
//!   measures, digit for digit as printed (and every row there must be such
//!   a fit).
//! - The comparison with the six-variable model: each difference is the
//!   pair coefficient minus the six-variable one, and the named sign
//!   differences are exactly the coefficients whose signs differ where
//!   both exceed their standard errors.
//! - The reports: pairs.txt holds every cell's section and the summary.
//!   The gate reads it and never writes it: its own report goes to the
//!   gates' folder (Paths::gate_report), so a second run reads the same
//!   pairs.txt as the first. Every figure pairs.txt and pairs.md print is
//!   read back against pairs.json in the unit each names (super::printed),
//!   so a coefficient or check figure printed at a wrong scale (pJ under the
//!   label fJ, a factor of 2) is a MISS naming the cell, the response, the
//!   figure, the printed value, the value it should print and the ratio;
//!   and fit.txt's energy through VPB per edge against model.json's
//!   nominal runs (`irsmith pairs` rewrites fit.txt's pair section); and
//!   the README's and UNMET.md's quotes of those VPB figures against
//!   fit.txt and model.json's nominal leakage records, for the cells this
//!   run modelled, the others named as not compared
//!   (super::printed::read_quoted_vpb).
use super::gates::Outcome;
use super::unmet::section_rows;
use crate::flow::{self, Paths};
use crate::pairs::design::{centred, check_points, PAIRS};
use crate::pairs::fit::NCOEF;
use crate::pairs::report::check_figures;
use crate::pairs::responses::{responses, Kind};
use crate::pairs::{direct_check, read_pairs, runs_at, CHECK_SET};
use std::fmt::Write;

pub const UNMET_SECTION: &str = "## Pair fits left out";

/// The limit column of an UNMET row for a kind of response: the
/// specification's limit, its terms in the reports' units.
pub fn limit_text(kind: Kind) -> String {
    use crate::units::{limit_terms, CURRENT, ENERGY, TIME};
    match kind {
        Kind::Delay => format!("the delay limit, {}", limit_terms(kind.limit(), TIME)),
        Kind::Energy => format!("the energy limit, {}", limit_terms(kind.limit(), ENERGY)),
        Kind::Leakage => format!("the leakage limit, {}", limit_terms(kind.limit(), CURRENT)),
    }
}

/// A listed pair-fit miss: (line, cell, "<pair> <response>", figures, limit).
type Listed = (usize, String, String, String, String);

pub fn parse_listed(text: &str) -> Result<Vec<Listed>, String> {
    Ok(section_rows(text, UNMET_SECTION, "| cell | pair fit | measured worst error | limit |")?
        .into_iter()
        .map(|(n, c)| (n, c[0].trim_matches('`').to_string(), c[1].trim_matches('`').to_string(), c[2].to_string(), c[3].to_string()))
        .collect())
}

pub fn pairs_gate(paths: &Paths) -> Result<Outcome, String> {
    let file = read_pairs(paths)?;
    let (model_file, model_sha) = flow::read_model_file(&paths.model())?;
    if file.model_sha256 != model_sha {
        return Err(format!("pairs.json was made from model sha256 {}, model.json is {model_sha} (run `irsmith pairs` again)", file.model_sha256));
    }
    let scope = model_file.header.sample;
    if file.sample != scope.name() {
        return Err(format!("pairs.json holds sample {}, the model sample {}", file.sample, scope.name()));
    }
    let nominal = flow::read_results(&paths.results("nominal"))?;
    let check = flow::read_results(&paths.results(CHECK_SET))?;
    let unmet = std::fs::read_to_string(paths.root.join("UNMET.md")).map_err(|e| format!("cannot read UNMET.md: {e}"))?;
    let listed = parse_listed(&unmet).map_err(|e| format!("UNMET.md: {e}"))?;
    // The products' reports, read and never written here: the gate's own
    // report goes to the gates' folder.
    let read = |name: &str| -> Result<String, String> {
        let p = paths.report(name)?;
        std::fs::read_to_string(&p).map_err(|e| format!("cannot read {}: {e} (run `irsmith pairs`)", p.display()))
    };
    let (text, md, fit_txt) = (read(crate::pairs::PAIRS_TXT)?, read("pairs.md")?, read("fit.txt")?);
    let mut o = judge_file(&file, scope, &nominal, &check, &listed, &text)?;
    let (pass, report) = judge_printed(&file, &model_file.cells, &text, &md, &fit_txt)?;
    o.report.push_str(&report);
    o.pass &= pass;
    // The README's and UNMET.md's quotes of fit.txt's VPB figures.
    let readme = std::fs::read_to_string(paths.root.join("README.md")).map_err(|e| format!("cannot read README.md: {e}"))?;
    let quoted = super::printed::read_quoted_vpb(&model_file.cells, &fit_txt, &readme, &unmet)?;
    o.report.push_str(&quoted.report());
    o.pass &= quoted.pass();
    Ok(o)
}

/// The figures the reports print, read back (super::printed): pairs.txt
/// and pairs.md against pairs.json, whose fits this gate judges against
/// the direct runs, and fit.txt's energy through VPB against model.json's
/// nominal runs. A figure past its printed digits, or a word that is not
/// its source's, fails the gate; a report that does not read is an error.
pub fn judge_printed(file: &crate::pairs::PairsFile, models: &[crate::predict::model::CellModel], text: &str, md: &str, fit_txt: &str) -> Result<(bool, String), String> {
    let mut report = String::from("the figures the reports print, read back against their sources, each to half a unit of its last printed digit in the unit the report names:\n");
    let mut pass = true;
    for (r, source) in [
        (super::printed::read_text(file, text)?, "out/reports/pairs.json"),
        (super::printed::read_markdown(file, md)?, "out/reports/pairs.json"),
        (super::printed::read_vpb(models, fit_txt)?, "model.json's nominal runs (no independent deck measures the VPB part: UNMET.md)"),
    ] {
        pass &= r.pass();
        report.push_str(&r.report(source));
    }
    Ok((pass, report))
}

/// The gate's verdict on a pair-fits file and its inputs.
pub fn judge_file(file: &crate::pairs::PairsFile, scope: crate::scope::Scope, nominal: &[crate::sim::result::CellResult], check: &[crate::sim::result::CellResult], listed: &[Listed], text: &str) -> Result<Outcome, String> {
    let mut report = String::new();
    let mut pass = true;
    let mut fail = |report: &mut String, line: String| {
        pass = false;
        let _ = writeln!(report, "{line}");
    };
    let mut seen_listed = vec![false; listed.len()];
    let (mut fits, mut left) = (0usize, 0usize);
    let cells = scope.pair_cells()?;
    let _ = writeln!(report, "pair fits of {} (sample {}) judged from out/reports/pairs.json against results/{CHECK_SET}.json", cells.iter().map(|c| c.name).collect::<Vec<_>>().join(", "), scope.name());
    for def in &cells {
        let c = file.cells.iter().find(|c| c.cell == def.name).ok_or_else(|| format!("pairs.json has no cell {}", def.name))?;
        let n = nominal.iter().find(|r| r.cell == def.name).ok_or_else(|| format!("results/nominal.json has no run of {}", def.name))?;
        let r0 = responses(n)?;
        if !text.contains(&format!("\ncell {}: reference point", def.name)) {
            return Err(format!("pairs.txt has no section of cell {}", def.name));
        }
        for (p, (pname, _, _)) in PAIRS.iter().enumerate() {
            let cp = check_points(p);
            let runs = runs_at(check, def.name, &cp, CHECK_SET)?;
            let direct: Vec<Vec<crate::pairs::responses::Response>> = runs.iter().map(|r| responses(r)).collect::<Result<_, _>>()?;
            for (k, resp) in r0.iter().enumerate() {
                let f = c.fits.iter().find(|f| f.pair == *pname && f.response == resp.name).ok_or_else(|| format!("pairs.json: cell {} has no {pname} fit of {}", def.name, resp.name))?;
                if f.kind != resp.kind {
                    return Err(format!("pairs.json: cell {} {pname} {} is of kind {:?}, the run's {:?}", def.name, resp.name, f.kind, resp.kind));
                }
                fits += 1;
                let pts: Vec<(String, [f64; 2], f64)> = direct
                    .iter()
                    .zip(&cp)
                    .map(|(v, (name, x))| v.get(k).filter(|r| r.name == resp.name).map(|r| (name.clone(), centred(p, x), r.value)).ok_or_else(|| format!("cell {}: the check run {name} has no {}", def.name, resp.name)))
                    .collect::<Result<_, _>>()?;
                let v = direct_check(f.kind, resp.value, &f.fit.beta, &pts).map_err(|e| format!("cell {} {pname} {}: {e}", def.name, resp.name))?;
                let mut measured = f.clone();
                measured.check = v.clone();
                let figures = check_figures(&measured);
                let name = format!("{pname} {}", resp.name);
                if !f.left_out {
                    if !v.pass {
                        fail(&mut report, format!("MISS pair fit {} {name} is in the tables: {figures}", def.name));
                    }
                } else {
                    left += 1;
                    if v.pass {
                        fail(&mut report, format!("MISS pair fit {} {name} is left out but passes: {figures}", def.name));
                    }
                    match listed.iter().position(|l| l.1 == def.name && l.2 == name) {
                        None => fail(&mut report, format!("MISS pair fit {} {name} is left out, not on UNMET.md's \"Pair fits left out\": {figures}", def.name)),
                        Some(i) => {
                            seen_listed[i] = true;
                            let l = &listed[i];
                            if l.3 != figures || l.4 != limit_text(f.kind) {
                                fail(&mut report, format!("MISS UNMET.md line {}: {} {name} is listed with \"{}\" under \"{}\"; measured: \"{figures}\" under \"{}\"", l.0, def.name, l.3, l.4, limit_text(f.kind)));
                            }
                        }
                    }
                }
                // The comparison with the six-variable model, as written.
                let six = &f.six_variable;
                for b in 0..NCOEF {
                    let d = f.fit.beta[b] - six.beta[b];
                    if (d - six.diff[b]).abs() > 1e-9 * d.abs().max(six.beta[b].abs()).max(f64::MIN_POSITIVE) {
                        fail(&mut report, format!("MISS pair fit {} {name}: {} difference written {:e}, pair minus six-variable is {d:e}", def.name, crate::pairs::fit::COEF_NAMES[b], six.diff[b]));
                    }
                }
                let r = crate::pairs::restrict::Restricted { beta: six.beta, se: six.se, how: "as written" };
                let want: Vec<String> = crate::pairs::restrict::sign_conflicts(&f.fit.beta, &f.fit.se, &r).into_iter().map(String::from).collect();
                if want != six.sign_conflicts {
                    fail(&mut report, format!("MISS pair fit {} {name}: sign differences named {:?}, the coefficients give {want:?}", def.name, six.sign_conflicts));
                }
            }
        }
        if c.fits.len() != r0.len() * PAIRS.len() {
            fail(&mut report, format!("MISS cell {}: pairs.json holds {} fits, {} responses x 3 pairs are {}", def.name, c.fits.len(), r0.len(), r0.len() * PAIRS.len()));
        }
    }
    for (i, l) in listed.iter().enumerate() {
        if !seen_listed[i] && cells.iter().any(|c| c.name == l.1) {
            fail(&mut report, format!("MISS UNMET.md line {}: {} {} is listed under \"Pair fits left out\" but is not a left-out fit", l.0, l.1, l.2));
        }
    }
    if !text.contains("pair fits: ") {
        return Err("pairs.txt has no summary".into());
    }
    let unjudged: Vec<&str> = listed.iter().filter(|l| !cells.iter().any(|c| c.name == l.1)).map(|l| l.1.as_str()).collect();
    let _ = writeln!(report, "{fits} fits judged, {left} left out; {}", if unjudged.is_empty() { "every listed row judged".to_string() } else { format!("listed rows of cells this sample does not fit, not judged: {}", unjudged.join(", ")) });
    Ok(Outcome { gate: "pairs".into(), pass, report })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::pairs::fixtures::{case, case_with, file_of, Case};
    use crate::pairs::report::text;
    use crate::pairs::PairsFile;
    use crate::scope::Scope;

    fn judge(c: &Case, f: &PairsFile, listed: &[Listed]) -> Outcome {
        judge_file(f, Scope::Ci, std::slice::from_ref(&c.nominal), &c.check, listed, &text(f)).unwrap()
    }

    fn fit_mut<'a>(f: &'a mut PairsFile, pair: &str, response: &str) -> &'a mut crate::pairs::ResponseFit {
        f.cells[0].fits.iter_mut().find(|x| x.pair == pair && x.response == response).unwrap()
    }

    #[test]
    fn a_clean_file_passes() {
        let c = case();
        let o = judge(&c, &file_of(&c), &[]);
        assert!(o.pass, "{}", o.report);
        assert!(o.report.contains("fits judged, 0 left out"), "{}", o.report);
    }

    /// The planted tables: beta_11 and beta_22 swapped, and
    /// beta_12's sign flipped, in the file as written; each fails the
    /// direct check by value.
    #[test]
    fn swapped_quadratics_or_a_flipped_cross_term_fail_the_direct_check() {
        let c = case();
        for plant in [0usize, 1] {
            let mut f = file_of(&c);
            for x in f.cells[0].fits.iter_mut() {
                if plant == 0 {
                    x.fit.beta.swap(2, 3);
                } else {
                    x.fit.beta[4] = -x.fit.beta[4];
                }
                // Keep the written differences consistent, so that only
                // the direct check can catch the plant.
                for b in 0..NCOEF {
                    x.six_variable.diff[b] = x.fit.beta[b] - x.six_variable.beta[b];
                }
            }
            let o = judge(&c, &f, &[]);
            assert!(!o.pass, "plant {plant}: {}", o.report);
            assert!(o.report.contains("MISS pair fit nand2_1 Vth arc A when B cell_rise is in the tables: worst error"), "plant {plant}: {}", o.report);
            assert!(o.report.contains("MISS pair fit nand2_1 L leakage when") && o.report.contains("MISS pair fit nand2_1 W arc"), "plant {plant}: {}", o.report);
        }
    }

    /// One check value just past the limit, each side, each kind and each
    /// term of the limit (relative and absolute), one fit failing while
    /// the rest pass; just inside it passes.
    #[test]
    fn one_check_value_just_past_its_limit_fails_that_fit_alone() {
        // A delay small enough for the 2 ps floor, an energy large enough
        // for the 5 %.
        let c0 = case_with(&|n| {
            let (i, j) = crate::pairs::responses::reference_index(&n.arcs[0].cell_fall.index_1, &n.arcs[0].cell_fall.index_2);
            n.arcs[0].cell_fall.values[i][j] = 30e-12;
            n.arcs[0].fall_power.values[i][j] = 200e-15;
        });
        let f = file_of(&c0);
        // (response, kind, whether the relative term rules at its value)
        let a = c0.nominal.arcs[0].label();
        // The absolute term: a state near 10 pA (1 pA off leaves it
        // positive); the relative term: the largest.
        let leak_lo = c0.nominal.leakage.iter().min_by(|x, y| (x.current - 10e-12).abs().total_cmp(&(y.current - 10e-12).abs())).unwrap().when.clone();
        let leak_hi = c0.nominal.leakage.iter().max_by(|x, y| x.current.total_cmp(&y.current)).unwrap().when.clone();
        let cases = [
            (format!("arc {a} cell_rise"), true),
            (format!("arc {a} cell_fall"), false),
            (format!("arc {a} rise_power"), false),
            (format!("arc {a} fall_power"), true),
            (format!("leakage when {leak_lo}"), false),
            (format!("leakage when {leak_hi}"), true),
        ];
        for (resp, rel_rules) in &cases {
            for sign in [1.0, -1.0] {
                for (factor, fails) in [(1.001, true), (0.999, false)] {
                    let mut c = case_with(&|n| {
                        let (i, j) = crate::pairs::responses::reference_index(&n.arcs[0].cell_fall.index_1, &n.arcs[0].cell_fall.index_2);
                        n.arcs[0].cell_fall.values[i][j] = 30e-12;
                        n.arcs[0].fall_power.values[i][j] = 200e-15;
                    });
                    // The W plane's third check point.
                    let at = crate::pairs::design::check_points(2)[3].1;
                    let run = c.check.iter_mut().find(|r| crate::doe::same_point(&r.point, &at)).unwrap();
                    let fit = f.cells[0].fits.iter().find(|x| x.pair == "W" && &x.response == resp).unwrap();
                    let limit = fit.kind.limit();
                    let pred = fit.kind.value(crate::pairs::fit::eval(&fit.fit.beta, centred(2, &at)), fit.nominal);
                    // direct = pred + sign * factor * allowed(direct).
                    let direct = if *rel_rules { pred / (1.0 - sign * factor * limit.rel) } else { pred + sign * factor * limit.abs };
                    assert_eq!(limit.rel * direct.abs() > limit.abs, *rel_rules, "{resp}: the term that rules");
                    let (i, j) = crate::pairs::responses::reference_index(&run.arcs[0].cell_rise.index_1, &run.arcs[0].cell_rise.index_2);
                    if let Some(w) = resp.strip_prefix("leakage when ") {
                        run.leakage.iter_mut().find(|l| l.when == w).unwrap().current = direct;
                    } else {
                        let t = resp.rsplit(' ').next().unwrap();
                        let v = match t {
                            "cell_rise" => &mut run.arcs[0].cell_rise,
                            "cell_fall" => &mut run.arcs[0].cell_fall,
                            "rise_power" => &mut run.arcs[0].rise_power,
                            _ => &mut run.arcs[0].fall_power,
                        };
                        v.values[i][j] = direct;
                    }
                    let o = judge(&c, &f, &[]);
                    let line = format!("MISS pair fit nand2_1 W {resp} is in the tables");
                    assert_eq!(!o.pass, fails, "{resp} {sign} {factor}: {}", o.report);
                    assert_eq!(o.report.contains(&line), fails, "{resp} {sign} {factor}: {}", o.report);
                    if fails {
                        assert_eq!(o.report.matches("MISS").count(), 1, "one fit alone: {}", o.report);
                    }
                }
            }
        }
    }

    #[test]
    fn a_left_out_fit_must_miss_and_be_listed_with_its_figures() {
        let mut c = case();
        // A miss at a Vth check point: 10 ps off a cell_rise.
        let at = crate::pairs::design::check_points(0)[1].1;
        let run = c.check.iter_mut().find(|r| crate::doe::same_point(&r.point, &at)).unwrap();
        run.arcs[0].cell_rise.values[3][3] += 10e-12;
        let resp = format!("arc {} cell_rise", c.nominal.arcs[0].label());
        let mut f = file_of(&c);
        let x = fit_mut(&mut f, "Vth", &resp).clone();
        assert!(x.left_out && !x.check.pass, "{:?}", x.check);
        let figures = check_figures(&x);
        let row = |fig: &str, lim: &str| (40usize, "nand2_1".to_string(), format!("Vth {resp}"), fig.to_string(), lim.to_string());
        // Not listed: fails.
        let o = judge(&c, &f, &[]);
        assert!(!o.pass && o.report.contains("is left out, not on UNMET.md"), "{}", o.report);
        // Listed with its figures: passes.
        let o = judge(&c, &f, &[row(&figures, "the delay limit, 5 % or 2 ps")]);
        assert!(o.pass, "{}", o.report);
        // Listed with the error one digit off, up and down, or the limit of
        // another kind: fails.
        let e = format!("{:.3} ps", x.check.worst_error * 1e12);
        for d in [0.001, -0.001] {
            let off = figures.replacen(&e, &format!("{:.3} ps", x.check.worst_error * 1e12 + d), 1);
            assert_ne!(off, figures);
            let o = judge(&c, &f, &[row(&off, "the delay limit, 5 % or 2 ps")]);
            assert!(!o.pass && o.report.contains("MISS UNMET.md line 40"), "{}", o.report);
        }
        let r = format!("ratio {:.3}", x.check.ratio);
        let off = figures.replacen(&r, &format!("ratio {:.3}", x.check.ratio + 0.001), 1);
        let o = judge(&c, &f, &[row(&off, "the delay limit, 5 % or 2 ps")]);
        assert!(!o.pass, "{}", o.report);
        let o = judge(&c, &f, &[row(&figures, "the energy limit, 5 % or 1 fJ")]);
        assert!(!o.pass, "{}", o.report);
        // A listed row whose fit is in the tables: fails.
        let o = judge(&c, &f, &[row(&figures, "the delay limit, 5 % or 2 ps"), (41, "nand2_1".into(), "L mean delay".into(), "x".into(), "y".into())]);
        assert!(!o.pass && o.report.contains("line 41") && o.report.contains("not a left-out fit"), "{}", o.report);
        // A fit marked left out that passes: fails.
        let c2 = case();
        let mut f2 = file_of(&c2);
        fit_mut(&mut f2, "L", "mean delay").left_out = true;
        let o = judge(&c2, &f2, &[]);
        assert!(!o.pass && o.report.contains("L mean delay is left out but passes"), "{}", o.report);
    }

    #[test]
    fn the_written_comparison_must_follow_from_the_coefficients() {
        let c = case();
        let mut f = file_of(&c);
        fit_mut(&mut f, "Vth", "mean delay").six_variable.diff[0] *= 1.01;
        let o = judge(&c, &f, &[]);
        assert!(!o.pass && o.report.contains("beta_1 difference written"), "{}", o.report);
        let mut f = file_of(&c);
        fit_mut(&mut f, "W", "cell_leakage_power").six_variable.sign_conflicts.push("beta_2".into());
        let o = judge(&c, &f, &[]);
        assert!(!o.pass && o.report.contains("sign differences named"), "{}", o.report);
        // A six-variable coefficient past its standard error with the other
        // sign must be named.
        let mut f = file_of(&c);
        let x = fit_mut(&mut f, "Vth", "mean delay");
        x.six_variable.beta[2] = -x.fit.beta[2];
        x.six_variable.se[2] = 0.5 * x.fit.beta[2].abs();
        x.six_variable.diff[2] = x.fit.beta[2] - x.six_variable.beta[2];
        let o = judge(&c, &f, &[]);
        assert!(!o.pass && o.report.contains("the coefficients give [\"beta_11\"]"), "{}", o.report);
    }

    #[test]
    fn a_missing_or_garbled_input_cannot_be_judged() {
        let c = case();
        let f = file_of(&c);
        // A fit missing, a check run missing, a report section missing.
        let mut g = f.clone();
        g.cells[0].fits.retain(|x| !(x.pair == "L" && x.response == "mean delay"));
        assert!(judge_file(&g, Scope::Ci, std::slice::from_ref(&c.nominal), &c.check, &[], &text(&g)).unwrap_err().contains("no L fit of mean delay"));
        let short: Vec<_> = c.check[1..].to_vec();
        assert!(judge_file(&f, Scope::Ci, std::slice::from_ref(&c.nominal), &short, &[], &text(&f)).unwrap_err().contains("no run at the pair point"));
        assert!(judge_file(&f, Scope::Ci, std::slice::from_ref(&c.nominal), &c.check, &[], "pair fits: ").unwrap_err().contains("no section of cell nand2_1"));
        let t = text(&f).replace("pair fits: ", "pair fit ");
        assert!(judge_file(&f, Scope::Ci, std::slice::from_ref(&c.nominal), &c.check, &[], &t).unwrap_err().contains("no summary"));
        assert!(judge_file(&f, Scope::Ci, &[], &c.check, &[], &text(&f)).unwrap_err().contains("nominal.json has no run"));
        // A non-finite coefficient cannot be judged.
        let mut g = f.clone();
        g.cells[0].fits[0].fit.beta[0] = f64::NAN;
        assert!(judge_file(&g, Scope::Ci, std::slice::from_ref(&c.nominal), &c.check, &[], &text(&g)).is_err());
        // The files: missing and garbled pairs.json, a garbled UNMET row.
        let d = std::env::temp_dir().join(format!("irsmith-pairs-gate-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(d.join("out/reports")).unwrap();
        let paths = Paths::new(&d, &d.join("out"), &d.join("cache"));
        assert!(pairs_gate(&paths).unwrap_err().contains("run `irsmith pairs`"));
        std::fs::write(d.join("out/reports/pairs.json"), "{\"sample\": \"ci\", \"cells\": [").unwrap();
        assert!(pairs_gate(&paths).unwrap_err().contains("not a pair-fits file"));
        let _ = std::fs::remove_dir_all(&d);
        let bad = format!("{UNMET_SECTION}\n\n| cell | pair fit | measured worst error | limit |\n|---|---|---|---|\n| nand2_1 | Vth mean delay | 1 ps |\n");
        assert!(parse_listed(&bad).unwrap_err().contains("expected | cell | pair fit"));
        // The printed reports: read back clean as written; each one empty,
        // cut or garbled cannot be judged (an error, never a pass).
        let models = vec![c.model.clone()];
        let (t, md, vpb) = (text(&f), crate::pairs::report::markdown(&f), crate::flow::vpb_report(&models));
        let (ok, rep) = judge_printed(&f, &models, &t, &md, &vpb).unwrap();
        assert!(ok && rep.contains("pairs.txt: ") && rep.contains("pairs.md: ") && rep.contains("fit.txt: "), "{rep}");
        let cut = |x: &str| x.lines().take(x.lines().count() / 2).collect::<Vec<_>>().join("\n");
        for (k, (tt, mm, vv)) in [
            (String::new(), md.clone(), vpb.clone()),
            (t.clone(), String::new(), vpb.clone()),
            (t.clone(), md.clone(), String::new()),
            (cut(&t), md.clone(), vpb.clone()),
            (t.clone(), cut(&md), vpb.clone()),
            (t.replacen("(nominal ", "(nominal about ", 1), md.clone(), vpb.clone()),
            (t.clone(), md.replacen("| beta_12 |", "| beta_21 |", 1), vpb.clone()),
            (t.clone(), md.clone(), vpb.replacen("  nand2_1 ", "  nand3_1 ", 1)),
        ]
        .into_iter()
        .enumerate()
        {
            assert!(judge_printed(&f, &models, &tt, &mm, &vv).is_err(), "case {k}");
        }
    }
}
