//! The pair fits as text (out/reports/pairs.txt: every response of every
//! cell) and as Markdown (out/reports/pairs.md: each cell's mean delay and
//! cell_leakage_power in the layout of the paper's Tables 4 and 5, for the
//! project's report). A left-out fit (its direct check misses) is printed
//! as "left out" in the tables, with its check figures beside them.
use super::design::{PAIRS, PHYSICAL_PER_CODED};
use super::fit::{to_physical, COEF_NAMES, NCOEF};
use super::paper::{in_our_signs, TABLE_4_DELAY, TABLE_5_LEAKAGE};
use super::responses::{Kind, CELL_LEAKAGE, MEAN_DELAY};
use super::{CellPairs, PairsFile, ResponseFit};
use crate::units;
use std::fmt::Write;

/// The scale and unit a response's fitted values (its coefficients) are
/// printed in: the reports' units (crate::units) for delay and energy; a
/// leakage response is fitted as ln(I/I0), a number without a unit.
fn scale(kind: Kind) -> (f64, &'static str) {
    match kind {
        Kind::Delay => (units::TIME.of(1.0), units::TIME.label),
        Kind::Energy => (units::ENERGY.of(1.0), units::ENERGY.label),
        Kind::Leakage => (1.0, "ln(I/I0)"),
    }
}

/// "ps per mV" and the like for the pair's linear (`quad` false) or
/// quadratic terms.
fn physical_unit(kind: Kind, pair: usize, quad: bool) -> String {
    let (_, u) = scale(kind);
    let var = if PHYSICAL_PER_CODED[pair].1 == "mV" { "mV" } else { "unit ratio" };
    if quad {
        format!("{u} per {var}^2")
    } else {
        format!("{u} per {var}")
    }
}

/// Describe a value (s, J, A) with its unit for the check figures.
pub fn si(v: f64, kind: Kind) -> String {
    match kind {
        Kind::Delay => units::TIME.fixed(v, 3),
        Kind::Energy => units::ENERGY.fixed(v, 3),
        Kind::Leakage => units::CURRENT.fixed(v, 4),
    }
}

/// The check figures of a fit: "worst error 0.412 ps (allowed 2.000 ps,
/// ratio 0.206) at Vth-check-3: 31.2 ps predicted, 31.6 ps direct".
pub fn check_figures(f: &ResponseFit) -> String {
    let c = &f.check;
    format!(
        "worst error {} (allowed {}, ratio {:.3}) at {}: {} predicted, {} direct",
        si(c.worst_error, f.kind),
        si(c.allowed, f.kind),
        c.ratio,
        c.worst_point,
        si(c.predicted, f.kind),
        si(c.direct, f.kind)
    )
}

fn find<'a>(c: &'a CellPairs, pair: &str, response: &str) -> Option<&'a ResponseFit> {
    c.fits.iter().find(|f| f.pair == pair && f.response == response)
}

/// One response's coefficients on the three pairs, coded and physical.
fn response_block(s: &mut String, c: &CellPairs, response: &str) {
    let Some(kind) = c.fits.iter().find(|f| f.response == response).map(|f| f.kind) else { return };
    let (k, unit) = scale(kind);
    let _ = writeln!(s, "  {response} (nominal {})", si(c.fits.iter().find(|f| f.response == response).unwrap().nominal, kind));
    let _ = writeln!(s, "    {:<9} {:>12} {:>12} {:>12}   physical: {:>12} {:>12} {:>12}", format!("coded, {unit}"), "Vth", "L", "W", "Vth", "L", "W");
    for b in 0..NCOEF {
        let mut line = format!("    {:<9}", COEF_NAMES[b]);
        let mut phys = String::new();
        for (p, (pn, _, _)) in PAIRS.iter().enumerate() {
            match find(c, pn, response) {
                Some(f) if !f.left_out => {
                    let _ = write!(line, " {:>12.4e}", f.fit.beta[b] * k);
                    let ph = to_physical(&f.fit.beta, PHYSICAL_PER_CODED[p].0);
                    let _ = write!(phys, " {:>12.4e}", ph[b] * k);
                }
                Some(_) => {
                    let _ = write!(line, " {:>12}", "left out");
                    let _ = write!(phys, " {:>12}", "left out");
                }
                None => {
                    let _ = write!(line, " {:>12}", "-");
                    let _ = write!(phys, " {:>12}", "-");
                }
            }
        }
        let _ = writeln!(s, "{line}   physical:{phys}");
    }
    let mut r2 = String::from("    adj R^2  ");
    for (pn, _, _) in PAIRS {
        match find(c, pn, response) {
            Some(f) => {
                let _ = write!(r2, " {:>12.5}", f.fit.adj_r2);
            }
            None => {
                let _ = write!(r2, " {:>12}", "-");
            }
        }
    }
    let _ = writeln!(s, "{r2}");
    for (pn, _, _) in PAIRS {
        if let Some(f) = find(c, pn, response) {
            let verdict = if f.left_out { "MISS, left out" } else { "pass" };
            let _ = writeln!(s, "    {pn:<4} direct check ({} points): {verdict}: {}", f.check.points, check_figures(f));
            let six = &f.six_variable;
            let d: Vec<String> = (0..NCOEF).map(|b| format!("{:.3e}", six.diff[b] * k)).collect();
            let _ = writeln!(s, "    {pn:<4} six-variable model on this plane ({}): coded {}; pair minus six-variable: {}", six.how, fmt5(&six.beta, k), d.join(", "));
            let _ = writeln!(s, "    {pn:<4} standard errors: pair fit {}; six-variable {}", fmt5(&f.fit.se, k), fmt5(&six.se, k));
            if !six.sign_conflicts.is_empty() {
                let _ = writeln!(s, "    {pn:<4} SIGN differs where both exceed their standard errors: {}", six.sign_conflicts.join(", "));
            }
        }
    }
}

fn fmt5(v: &[f64; NCOEF], k: f64) -> String {
    v.iter().map(|x| format!("{:.3e}", x * k)).collect::<Vec<_>>().join(", ")
}

/// Every response's names in the order of the fits (each once).
pub fn response_names(c: &CellPairs, kind: Kind) -> Vec<&str> {
    let mut v: Vec<&str> = Vec::new();
    for f in c.fits.iter().filter(|f| f.kind == kind) {
        if !v.contains(&f.response.as_str()) {
            v.push(&f.response);
        }
    }
    v
}

/// How pairs.txt names the unit of its physical columns.
pub const PHYSICAL_NOTE: &str = "units: each response's coefficients and their standard errors in the unit its column heading names after \"coded,\", per coded unit of u (beta_1, beta_2) or its square; physical: that unit per mV (Vth) or per unit ratio (L, W), or per their square";

/// The sections of a cell in pairs.txt: their titles and kinds.
pub const TEXT_TABLES: [(&str, Kind); 3] = [("Table 4: delay change", Kind::Delay), ("Table 4 (internal energy): energy change", Kind::Energy), ("Table 5: leakage, ln(I/I0)", Kind::Leakage)];

pub fn text(file: &PairsFile) -> String {
    let mut s = String::new();
    let _ = writeln!(s, "pair fits after Tables 4 and 5 of \"An Approach for Reducing Leakage Current Variation due to Manufacturing Variability\" (sample {}, model sha256 {})", file.sample, file.model_sha256);
    let _ = writeln!(s, "form: y = beta_1 u1 + beta_2 u2 + beta_11 u1^2 + beta_22 u2^2 + beta_12 u1 u2, no constant (Eqs. (9), (10)); u = x - x_nominal of the pair (P first), the rest nominal");
    let _ = writeln!(s, "coded u: 1 = 100 mV (Vth), 0.05 L ratio (L: u from 0 at the nominal 1.00 to 2 at 1.10), 0.10 W ratio; 25 runs a pair on the levels -1, -1/3, 0, 1/3, 1 of each range");
    let _ = writeln!(s, "{PHYSICAL_NOTE}");
    let _ = writeln!(s, "delay and energy: the change from the nominal run at the tables' middle slew and load; leakage: ln(I/I0)");
    let terms = |k: Kind| units::limit_terms(k.limit(), if k == Kind::Delay { units::TIME } else if k == Kind::Energy { units::ENERGY } else { units::CURRENT });
    let _ = writeln!(s, "direct check: each fit against ngspice at {} off-grid points of its plane, the specification's held-out limits (delay {}, energy {}, leakage {}); a miss is left out of the tables", super::design::CHECK_POINTS, terms(Kind::Delay), terms(Kind::Energy), terms(Kind::Leakage));
    for c in &file.cells {
        let _ = writeln!(s, "\ncell {}: reference point slew {:.4} ns, load {:.5} pF (index {}, {})", c.cell, c.slew * 1e9, c.load * 1e12, c.slew_index, c.load_index);
        for (title, kind) in TEXT_TABLES {
            let _ = writeln!(s, " {title}");
            for r in response_names(c, kind) {
                response_block(&mut s, c, r);
            }
        }
    }
    let _ = writeln!(s, "\n{}", summary(file));
    s
}

/// Counts, misses and sign conflicts over the file.
pub fn summary(file: &PairsFile) -> String {
    let mut s = String::new();
    let n: usize = file.cells.iter().map(|c| c.fits.len()).sum();
    let miss: Vec<String> = file.cells.iter().flat_map(|c| c.fits.iter().filter(|f| f.left_out).map(move |f| format!("{} {} {}: {}", c.cell, f.pair, f.response, check_figures(f)))).collect();
    let _ = writeln!(s, "pair fits: {n} fits of {} cells, {} miss their direct check (left out)", file.cells.len(), miss.len());
    for m in &miss {
        let _ = writeln!(s, "  MISS {m}");
    }
    for c in &file.cells {
        for kind in [Kind::Delay, Kind::Energy, Kind::Leakage] {
            let worst = c.fits.iter().filter(|f| f.kind == kind).max_by(|a, b| a.check.ratio.total_cmp(&b.check.ratio));
            let least_r2 = c.fits.iter().filter(|f| f.kind == kind).map(|f| f.fit.adj_r2).fold(f64::INFINITY, f64::min);
            if let Some(w) = worst {
                let _ = writeln!(s, "  {} {:?}: worst direct-check ratio {:.3} ({} {}), least adjusted R^2 {:.4}", c.cell, kind, w.check.ratio, w.pair, w.response, least_r2);
            }
        }
    }
    let conflicts: Vec<String> = file.cells.iter().flat_map(|c| c.fits.iter().filter(|f| !f.six_variable.sign_conflicts.is_empty()).map(move |f| format!("{} {} {}: {}", c.cell, f.pair, f.response, f.six_variable.sign_conflicts.join(", ")))).collect();
    let _ = writeln!(s, "sign differences from the six-variable model where both fits exceed their standard errors: {}", conflicts.len());
    for c in &conflicts {
        let _ = writeln!(s, "  {c}");
    }
    s
}

/// A Markdown table of one response (mean delay or cell_leakage_power) in
/// the paper's layout, with the paper's inverter beside it.
fn md_table(s: &mut String, c: &CellPairs, response: &str, kind: Kind, paper: &[[f64; 6]; 3]) {
    let (k, unit) = scale(kind);
    let _ = writeln!(s, "| {} | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |", response);
    let _ = writeln!(s, "|---|---|---|---|---|---|---|---|---|---|");
    for b in 0..NCOEF {
        let mut row = format!("| {} |", COEF_NAMES[b]);
        let mut phys = String::new();
        for (p, (pn, _, _)) in PAIRS.iter().enumerate() {
            match find(c, pn, response) {
                Some(f) if !f.left_out => {
                    let _ = write!(row, " {:.3e} |", f.fit.beta[b] * k);
                    let _ = write!(phys, " {:.3e} |", to_physical(&f.fit.beta, PHYSICAL_PER_CODED[p].0)[b] * k);
                }
                Some(_) => {
                    row.push_str(" left out |");
                    phys.push_str(" left out |");
                }
                None => {
                    row.push_str(" - |");
                    phys.push_str(" - |");
                }
            }
        }
        row.push_str(&phys);
        for t in paper.iter() {
            let _ = write!(row, " {:.2e} |", t[b + 1]);
        }
        let _ = writeln!(s, "{row}");
    }
    let mut r2 = String::from("| adj. R^2 |");
    let mut chk = String::from("| direct check (error / allowed) |");
    for (pn, _, _) in PAIRS {
        match find(c, pn, response) {
            Some(f) => {
                let _ = write!(r2, " {:.4} |", f.fit.adj_r2);
                let _ = write!(chk, " {:.3}{} |", f.check.ratio, if f.left_out { " (miss)" } else { "" });
            }
            None => {
                r2.push_str(" - |");
                chk.push_str(" - |");
            }
        }
    }
    let _ = writeln!(s, "{r2} | | | 0.95 or more (Section 3.3) | | |");
    let _ = writeln!(s, "{chk} | | | | | |");
    let agree: Vec<String> = (0..2)
        .map(|p| {
            let ours: Vec<f64> = (0..NCOEF).map(|b| find(c, PAIRS[p].0, response).filter(|f| !f.left_out).map(|f| f.fit.beta[b]).unwrap_or(f64::NAN)).collect();
            let theirs = in_our_signs(paper, p).expect("Vth and L are compared");
            let same = (0..NCOEF).filter(|b| ours[*b].signum() == theirs[*b].signum() && ours[*b].is_finite()).count();
            format!("{}: {same} of 5 signs as the paper's", PAIRS[p].0)
        })
        .collect();
    let _ = writeln!(s, "\nUnits: coded in {unit} per coded unit of u (beta_1, beta_2) and per its square (beta_11, beta_22, beta_12); physical: beta_1 and beta_2 in {} (or per unit ratio), the others in {} (or per mV^2). Signs against the paper's (its Vth P read as the signed threshold, so its Vth beta_1 and beta_12 flipped; no sign compared for W against Tox): {}.\n", physical_unit(kind, 0, false), physical_unit(kind, 1, true), agree.join("; "));
}

pub fn markdown(file: &PairsFile) -> String {
    let mut s = String::new();
    for c in &file.cells {
        let _ = writeln!(s, "#### {}\n\nReference point: slew {:.4} ns, load {:.5} pF. Table 4 (the cell's mean delay change over its arcs' cell_rise and cell_fall, ps; the paper's columns in seconds, its inverter's two-stage delay):\n", c.cell, c.slew * 1e9, c.load * 1e12);
        md_table(&mut s, c, MEAN_DELAY, Kind::Delay, &TABLE_4_DELAY);
        let _ = writeln!(s, "Table 5 (ln of cell_leakage_power over its nominal value; the paper's ln(I_leak/I_leak0)):\n");
        md_table(&mut s, c, CELL_LEAKAGE, Kind::Leakage, &TABLE_5_LEAKAGE);
    }
    let _ = writeln!(s, "```\n{}```", summary(file));
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::pairs::fixtures::{case, file_of};

    /// The summary's worst ratio and least adjusted R^2 per kind, on
    /// unequal inputs in both orders.
    #[test]
    fn the_summary_names_the_worst_and_the_least_in_either_order() {
        let mut f = file_of(&case());
        let idx: Vec<usize> = f.cells[0].fits.iter().enumerate().filter(|(_, x)| x.kind == Kind::Leakage).map(|(k, _)| k).take(2).collect();
        for (hi, lo) in [(idx[0], idx[1]), (idx[1], idx[0])] {
            for x in f.cells[0].fits.iter_mut() {
                x.check.ratio = 0.1;
                x.fit.adj_r2 = 0.999;
            }
            f.cells[0].fits[hi].check.ratio = 0.9;
            f.cells[0].fits[lo].check.ratio = 0.4;
            f.cells[0].fits[hi].fit.adj_r2 = 0.91;
            f.cells[0].fits[lo].fit.adj_r2 = 0.97;
            let s = summary(&f);
            let x = &f.cells[0].fits[hi];
            assert!(s.contains(&format!("nand2_1 Leakage: worst direct-check ratio 0.900 ({} {}), least adjusted R^2 0.9100", x.pair, x.response)), "{s}");
        }
        f.cells[0].fits[idx[0]].left_out = true;
        let s = summary(&f);
        assert!(s.contains("1 miss their direct check") && s.contains("  MISS nand2_1 "), "{s}");
        let t = text(&f);
        assert!(t.contains("left out"), "{t}");
    }
}

/// The marker that starts the pair fits' section of the fit report.
pub const FIT_REPORT_SECTION: &str = "pair fits (irsmith pairs): adjusted R^2";

/// The pair fits' adjusted R^2 per cell and kind (least, median,
/// greatest), the section `irsmith pairs` puts in the fit report
/// (out/reports/fit.txt) beside the six-variable and constraint fits'.
pub fn r2_section(file: &PairsFile) -> Result<String, String> {
    let mut s = String::new();
    let _ = writeln!(s, "{FIT_REPORT_SECTION} per cell and kind over its fits (every pair and response, 25 runs each, 5 coefficients): least, median, greatest; the paper reports more than 0.95 for its pair fits (Section 3.3), a comparison only");
    for c in &file.cells {
        for kind in [Kind::Delay, Kind::Energy, Kind::Leakage] {
            let v: Vec<f64> = c.fits.iter().filter(|f| f.kind == kind).map(|f| f.fit.adj_r2).collect();
            if v.is_empty() {
                continue;
            }
            let least = v.iter().cloned().fold(f64::INFINITY, f64::min);
            let greatest = v.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
            let med = crate::validate::compare::median(&v).map_err(|e| format!("cell {} {kind:?}: {e}", c.cell))?;
            let _ = writeln!(s, "  {:<8} {:<8} {:>3} fits: {least:.4} / {med:.4} / {greatest:.4}", c.cell, format!("{kind:?}").to_lowercase(), v.len());
        }
    }
    Ok(s)
}

/// The fit report with the pair section replaced (or added): everything
/// from an earlier section's marker on is dropped first.
pub fn with_r2_section(fit_report: &str, section: &str) -> String {
    let keep = match fit_report.find(FIT_REPORT_SECTION) {
        Some(k) => &fit_report[..k],
        None => fit_report,
    };
    let mut out = keep.trim_end_matches('\n').to_string();
    out.push_str("\n\n");
    out.push_str(section);
    out
}

#[cfg(test)]
mod r2_tests {
    use super::*;
    use crate::pairs::fixtures::{case, file_of};

    #[test]
    fn the_r2_section_gives_least_median_greatest_in_either_order() {
        let mut f = file_of(&case());
        let idx: Vec<usize> = f.cells[0].fits.iter().enumerate().filter(|(_, x)| x.kind == Kind::Energy).map(|(k, _)| k).collect();
        for order in [0, 1] {
            for (n, k) in idx.iter().enumerate() {
                f.cells[0].fits[*k].fit.adj_r2 = 0.99;
                if n == 0 {
                    f.cells[0].fits[*k].fit.adj_r2 = if order == 0 { 0.5 } else { 0.999 };
                }
                if n == 1 {
                    f.cells[0].fits[*k].fit.adj_r2 = if order == 0 { 0.999 } else { 0.5 };
                }
            }
            let s = r2_section(&f).unwrap();
            assert!(s.contains(&format!("nand2_1  energy   {:>3} fits: 0.5000 / 0.9900 / 0.9990", idx.len())), "{s}");
        }
        let r = with_r2_section("fit report\nclasses\n", &r2_section(&f).unwrap());
        assert!(r.starts_with("fit report\nclasses\n\npair fits"));
        // Replaced, not added twice.
        let again = with_r2_section(&r, &r2_section(&f).unwrap());
        assert_eq!(again.matches(FIT_REPORT_SECTION).count(), 1);
        assert_eq!(again, r);
        f.cells[0].fits[0].fit.adj_r2 = f64::NAN;
        assert!(r2_section(&f).is_err());
    }
}
