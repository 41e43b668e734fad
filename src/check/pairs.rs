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

/// The limit column of an UNMET row for a kind of response.
pub fn limit_text(kind: Kind) -> &'static str {
    match kind {
        Kind::Delay => "the delay limit, 5 % or 2 ps",
        Kind::Energy => "the energy limit, 5 % or 1 fJ",
        Kind::Leakage => "the leakage limit, 5 % or 1 pA",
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
    let text = std::fs::read_to_string(paths.reports().join("pairs.txt")).map_err(|e| format!("cannot read {}: {e}", paths.reports().join("pairs.txt").display()))?;
    judge_file(&file, scope, &nominal, &check, &listed, &text)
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
