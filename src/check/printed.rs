//! The figures the pair-fit reports print, read back against the file they
//! are printed from (crate::readback): pairs.txt and pairs.md against
//! pairs.json, whose coefficients the pairs gate judges against direct
//! ngspice runs, and fit.txt's energy drawn through VPB per edge against
//! the nominal run model.json holds (a figure no independent deck
//! measures: UNMET.md, "Figures met only in part"). The README quotes
//! those figures (its item "The supply": every cell's greatest, the
//! greatest of them and the greatest VPB part of the leakage) and UNMET.md
//! their greatest: read_quoted_vpb reads them back against fit.txt and the
//! nominal leakage records, for the cells the run modelled.
//!
//! Every line of pairs.txt, and every table row and the summary of
//! pairs.md, is read: its figures (each with the unit the line or its
//! heading names, read with readback's own SI prefixes), its words (names,
//! verdicts), or its fixed text (of pairs.md's prose, the lines' openings
//! and the unit each table's units line names); a line of another form is
//! an error. So an energy printed in pJ under the
//! label fJ, or twice what it is, is a figure past its printed digits, and
//! the MISS line names the cell, the response (arc and table), the figure,
//! the printed value, the value it should print and the ratio.
use crate::pairs::design::{PAIRS, PHYSICAL_PER_CODED};
use crate::pairs::fit::{to_physical, COEF_NAMES, NCOEF};
use crate::pairs::paper::{TABLE_4_DELAY, TABLE_5_LEAKAGE};
use crate::pairs::report::{response_names, PHYSICAL_NOTE, TEXT_TABLES};
use crate::pairs::responses::{Kind, CELL_LEAKAGE, MEAN_DELAY};
use crate::pairs::{CellPairs, DirectCheck, PairsFile, ResponseFit};
use crate::readback::{quantity, Lines, Readback};

fn find<'a>(c: &'a CellPairs, pair: &str, response: &str) -> Option<&'a ResponseFit> {
    c.fits.iter().find(|f| f.pair == pair && f.response == response)
}

/// The words of a line split at runs of blanks, "left out" kept as one.
fn cells_of(s: &str) -> Vec<String> {
    let mut out: Vec<String> = Vec::new();
    for w in s.split_whitespace() {
        if w == "out" && out.last().is_some_and(|l| l == "left") {
            out.last_mut().unwrap().push_str(" out");
        } else {
            out.push(w.to_string());
        }
    }
    out
}

/// A coefficient's printed cell: the value where the fit is in the
/// tables, "left out" where it is left out, "-" where there is no fit.
fn coefficient(r: &mut Readback, group: &str, figure: &str, printed: &str, unit: &str, fit: Option<&ResponseFit>, si: impl Fn(&ResponseFit) -> f64) -> Result<(), String> {
    match fit {
        Some(f) if !f.left_out => r.figure(group, figure, printed, unit, si(f)),
        Some(_) => {
            r.word(group, figure, printed, "left out");
            Ok(())
        }
        None => {
            r.word(group, figure, printed, "-");
            Ok(())
        }
    }
}

/// "worst error 0.412 ps (allowed 2.000 ps, ratio 0.206) at Vth-check-3:
/// 31.2 ps predicted, 31.6 ps direct" (crate::pairs::report::check_figures)
/// against the fit's check.
fn check_figures(r: &mut Readback, group: &str, what: &str, s: &str, c: &DirectCheck) -> Result<(), String> {
    let report = r.report.clone();
    let bad = || format!("{report} {group}: '{s}' is not the direct check's figures (worst error <q> (allowed <q>, ratio <r>) at <point>: <q> predicted, <q> direct)");
    let rest = s.strip_prefix("worst error ").ok_or_else(bad)?;
    let (err, rest) = rest.split_once(" (allowed ").ok_or_else(bad)?;
    let (allowed, rest) = rest.split_once(", ratio ").ok_or_else(bad)?;
    let (ratio, rest) = rest.split_once(") at ").ok_or_else(bad)?;
    let (point, rest) = rest.split_once(": ").ok_or_else(bad)?;
    let (pred, rest) = rest.split_once(" predicted, ").ok_or_else(bad)?;
    let direct = rest.strip_suffix(" direct").ok_or_else(bad)?;
    for (name, q, v) in [("worst error", err, c.worst_error), ("allowed", allowed, c.allowed), ("predicted", pred, c.predicted), ("direct", direct, c.direct)] {
        let (n, u) = quantity(q).ok_or_else(bad)?;
        r.figure(group, &format!("{what} {name}"), n, u, v)?;
    }
    r.figure(group, &format!("{what} ratio"), ratio, "", c.ratio)?;
    r.word(group, &format!("{what} point"), point, &c.worst_point);
    Ok(())
}

/// Five comma-separated coefficients in `unit`.
fn five(r: &mut Readback, group: &str, what: &str, s: &str, unit: &str, si: &[f64; NCOEF]) -> Result<(), String> {
    let v: Vec<&str> = s.split(", ").collect();
    if v.len() != NCOEF {
        return Err(format!("{} {group} {what}: '{s}' is not {NCOEF} comma-separated numbers", r.report));
    }
    for b in 0..NCOEF {
        r.figure(group, &format!("{what} {}", COEF_NAMES[b]), v[b], unit, si[b])?;
    }
    Ok(())
}

/// One response's block of pairs.txt.
fn text_block(l: &mut Lines, r: &mut Readback, c: &CellPairs, response: &str) -> Result<(), String> {
    let group = format!("{} {response}", c.cell);
    let first = c.fits.iter().find(|f| f.response == response).ok_or_else(|| format!("pairs.json: cell {} has no fit of {response}", c.cell))?;
    let nominal = l.prefixed(&format!("  {response} (nominal "))?.strip_suffix(')').ok_or_else(|| l.err("expected '(nominal <value> <unit>)'"))?;
    let (n, u) = quantity(nominal).ok_or_else(|| l.err("the nominal value is not '<number> <unit>'"))?;
    r.figure(&group, "nominal", n, u, first.nominal)?;
    let head = cells_of(l.prefixed("    coded, ")?);
    let [unit, rest @ ..] = head.as_slice() else { return Err(l.err("no unit after 'coded,'")) };
    if rest != ["Vth", "L", "W", "physical:", "Vth", "L", "W"] {
        return Err(l.err("expected the columns Vth L W, physical: Vth L W"));
    }
    let unit = unit.as_str();
    for b in 0..NCOEF {
        let row = l.prefixed(&format!("    {}", COEF_NAMES[b]))?;
        let (coded, phys) = row.split_once("   physical:").ok_or_else(|| l.err("no 'physical:' columns"))?;
        let (coded, phys) = (cells_of(coded), cells_of(phys));
        if coded.len() != PAIRS.len() || phys.len() != PAIRS.len() {
            return Err(l.err("expected three coded and three physical columns"));
        }
        for (p, (pn, _, _)) in PAIRS.iter().enumerate() {
            let f = find(c, pn, response);
            coefficient(r, &group, &format!("{pn} {} coded", COEF_NAMES[b]), &coded[p], unit, f, |f| f.fit.beta[b])?;
            coefficient(r, &group, &format!("{pn} {} physical", COEF_NAMES[b]), &phys[p], unit, f, |f| to_physical(&f.fit.beta, PHYSICAL_PER_CODED[p].0)[b])?;
        }
    }
    let r2 = cells_of(l.prefixed("    adj R^2")?);
    if r2.len() != PAIRS.len() {
        return Err(l.err("expected three adjusted R^2"));
    }
    for (p, (pn, _, _)) in PAIRS.iter().enumerate() {
        match find(c, pn, response) {
            Some(f) => r.figure(&group, &format!("{pn} adjusted R^2"), &r2[p], "", f.fit.adj_r2)?,
            None => r.word(&group, &format!("{pn} adjusted R^2"), &r2[p], "-"),
        }
    }
    for (pn, _, _) in PAIRS {
        let Some(f) = find(c, pn, response) else { continue };
        let lead = format!("    {pn:<4} ");
        let rest = l.prefixed(&format!("{lead}direct check ("))?;
        let (points, rest) = rest.split_once(" points): ").ok_or_else(|| l.err("expected '(<n> points): '"))?;
        r.figure(&group, &format!("{pn} direct check points"), points, "", f.check.points as f64)?;
        let (verdict, figures) = rest.split_once(": ").ok_or_else(|| l.err("expected the verdict and the figures"))?;
        r.word(&group, &format!("{pn} direct check verdict"), verdict, if f.left_out { "MISS, left out" } else { "pass" });
        check_figures(r, &group, &format!("{pn} direct check"), figures, &f.check)?;
        let six = &f.six_variable;
        let rest = l.prefixed(&format!("{lead}six-variable model on this plane ("))?;
        let (how, rest) = rest.split_once("): coded ").ok_or_else(|| l.err("expected '(<how>): coded '"))?;
        r.word(&group, &format!("{pn} six-variable how"), how, &six.how);
        let (coded, diff) = rest.split_once("; pair minus six-variable: ").ok_or_else(|| l.err("expected '; pair minus six-variable: '"))?;
        five(r, &group, &format!("{pn} six-variable"), coded, unit, &six.beta)?;
        five(r, &group, &format!("{pn} pair minus six-variable"), diff, unit, &six.diff)?;
        let rest = l.prefixed(&format!("{lead}standard errors: pair fit "))?;
        let (pair_se, six_se) = rest.split_once("; six-variable ").ok_or_else(|| l.err("expected '; six-variable '"))?;
        five(r, &group, &format!("{pn} standard error, pair fit"), pair_se, unit, &f.fit.se)?;
        five(r, &group, &format!("{pn} standard error, six-variable"), six_se, unit, &six.se)?;
        let sign_lead = format!("{lead}SIGN differs where both exceed their standard errors: ");
        let printed = match l.peek().and_then(|x| x.strip_prefix(&sign_lead)) {
            Some(names) => {
                l.next("")?;
                names.to_string()
            }
            None => String::new(),
        };
        r.word(&group, &format!("{pn} sign differences"), &printed, &six.sign_conflicts.join(", "));
    }
    Ok(())
}

/// The summary (crate::pairs::report::summary), in pairs.txt and pairs.md.
fn summary(l: &mut Lines, r: &mut Readback, file: &PairsFile) -> Result<(), String> {
    let n: usize = file.cells.iter().map(|c| c.fits.len()).sum();
    let left: Vec<(&CellPairs, &ResponseFit)> = file.cells.iter().flat_map(|c| c.fits.iter().filter(|f| f.left_out).map(move |f| (c, f))).collect();
    let rest = l.prefixed("pair fits: ")?;
    let words: Vec<&str> = rest.split(' ').collect();
    match words.as_slice() {
        [fits, "fits", "of", cells, "cells,", miss, "miss", "their", "direct", "check", "(left", "out)"] => {
            r.figure("summary", "fits", fits, "", n as f64)?;
            r.figure("summary", "cells", cells, "", file.cells.len() as f64)?;
            r.figure("summary", "fits left out", miss, "", left.len() as f64)?;
        }
        _ => return Err(l.err("expected '<n> fits of <m> cells, <k> miss their direct check (left out)'")),
    }
    for (c, f) in &left {
        let name = format!("{} {} {}", c.cell, f.pair, f.response);
        let figures = l.prefixed(&format!("  MISS {name}: "))?;
        check_figures(r, &format!("{} {}", c.cell, f.response), &format!("summary {} left out", f.pair), figures, &f.check)?;
    }
    for c in &file.cells {
        for kind in [Kind::Delay, Kind::Energy, Kind::Leakage] {
            let of: Vec<&ResponseFit> = c.fits.iter().filter(|f| f.kind == kind).collect();
            if of.is_empty() {
                continue;
            }
            let group = format!("{} {kind:?}", c.cell);
            let rest = l.prefixed(&format!("  {group}: worst direct-check ratio "))?;
            let (ratio, rest) = rest.split_once(" (").ok_or_else(|| l.err("expected '<ratio> (<pair> <response>)'"))?;
            let (named, least) = rest.split_once("), least adjusted R^2 ").ok_or_else(|| l.err("expected '), least adjusted R^2 '"))?;
            let worst = of.iter().map(|f| f.check.ratio).fold(f64::NEG_INFINITY, f64::max);
            r.figure(&group, "worst direct-check ratio", ratio, "", worst)?;
            let least_r2 = of.iter().map(|f| f.fit.adj_r2).fold(f64::INFINITY, f64::min);
            r.figure(&group, "least adjusted R^2", least, "", least_r2)?;
            // The fit it names must be one with the worst ratio.
            let at_worst: Vec<String> = of.iter().filter(|f| f.check.ratio == worst).map(|f| format!("{} {}", f.pair, f.response)).collect();
            let expected = if at_worst.iter().any(|x| x == named) { named.to_string() } else { at_worst.join(" or ") };
            r.word(&group, "worst fit", named, &expected);
        }
    }
    let conflicts: Vec<String> = file.cells.iter().flat_map(|c| c.fits.iter().filter(|f| !f.six_variable.sign_conflicts.is_empty()).map(move |f| format!("  {} {} {}: {}", c.cell, f.pair, f.response, f.six_variable.sign_conflicts.join(", ")))).collect();
    let count = l.prefixed("sign differences from the six-variable model where both fits exceed their standard errors: ")?;
    r.figure("summary", "sign differences", count, "", conflicts.len() as f64)?;
    for want in &conflicts {
        let got = l.next("a sign difference")?;
        r.word("summary", "sign difference", got, want);
    }
    Ok(())
}

/// Read pairs.txt back against pairs.json.
pub fn read_text(file: &PairsFile, text: &str) -> Result<Readback, String> {
    let mut l = Lines::new("pairs.txt", text);
    let mut r = Readback::new("pairs.txt");
    let head = l.prefixed("pair fits after Tables 4 and 5 of ")?;
    let (_, names) = head.rsplit_once(" (sample ").ok_or_else(|| l.err("no '(sample <s>, model sha256 <h>)'"))?;
    r.word("header", "sample and model", names, &format!("{}, model sha256 {})", file.sample, file.model_sha256));
    for p in ["form: ", "coded u: "] {
        l.prefixed(p)?;
    }
    l.exact(PHYSICAL_NOTE)?;
    l.prefixed("delay and energy: ")?;
    let rest = l.prefixed("direct check: ")?;
    let terms = rest.split_once("held-out limits (").and_then(|(_, t)| t.split_once("); ")).map(|(t, _)| t).ok_or_else(|| l.err("expected the held-out limits in brackets"))?;
    let parts: Vec<&str> = terms.split(", ").collect();
    let [d, e, k] = parts.as_slice() else { return Err(l.err("expected the delay, energy and leakage limits")) };
    for (part, name, kind) in [(d, "delay", Kind::Delay), (e, "energy", Kind::Energy), (k, "leakage", Kind::Leakage)] {
        let terms = part.strip_prefix(name).and_then(|x| x.strip_prefix(' ')).ok_or_else(|| l.err(&format!("expected '{name} <terms>'")))?;
        crate::readback::limit_terms(&mut r, "header", name, terms, kind.limit())?;
    }
    for c in &file.cells {
        l.exact("")?;
        reference_point(&mut l, &mut r, c, &format!("cell {}: reference point ", c.cell))?;
        for (title, kind) in TEXT_TABLES {
            l.exact(&format!(" {title}"))?;
            for resp in response_names(c, kind) {
                text_block(&mut l, &mut r, c, resp)?;
            }
        }
    }
    l.exact("")?;
    summary(&mut l, &mut r, file)?;
    l.end()?;
    Ok(r)
}

/// "slew 0.0400 ns, load 0.00700 pF" after `lead`; the rest of the line.
fn reference_point<'a>(l: &mut Lines<'a>, r: &mut Readback, c: &CellPairs, lead: &str) -> Result<&'a str, String> {
    let rest = l.prefixed(&format!("{lead}slew "))?;
    let group = format!("{} reference point", c.cell);
    let (slew, rest) = rest.split_once(", load ").ok_or_else(|| l.err("expected 'slew <q>, load <q>'"))?;
    let (sn, su) = quantity(slew).ok_or_else(|| l.err("the slew is not '<number> <unit>'"))?;
    r.figure(&group, "slew", sn, su, c.slew)?;
    let mut w = rest.splitn(3, ' ');
    let (ln, lu, tail) = (w.next().unwrap_or(""), w.next().unwrap_or(""), w.next().unwrap_or(""));
    let lu = lu.trim_end_matches(['.', ',']);
    r.figure(&group, "load", ln, lu, c.load)?;
    if let Some(idx) = tail.strip_prefix("(index ").and_then(|t| t.strip_suffix(')')) {
        r.word(&group, "index", idx, &format!("{}, {}", c.slew_index, c.load_index));
    }
    Ok(tail)
}

/// One Markdown table of pairs.md (crate::pairs::report::md_table).
fn md_table(l: &mut Lines, r: &mut Readback, c: &CellPairs, response: &str, paper: &[[f64; 6]; 3]) -> Result<(), String> {
    let group = format!("{} {response}", c.cell);
    l.exact(&format!("| {response} | Vth coded | L coded | W coded | Vth per mV (mV^2) | L per unit ratio (ratio^2) | W per unit ratio (ratio^2) | paper Vth | paper L | paper Tox |"))?;
    l.exact("|---|---|---|---|---|---|---|---|---|---|")?;
    let row = |l: &mut Lines, lead: &str| -> Result<Vec<String>, String> {
        let rest = l.prefixed(&format!("| {lead} |"))?;
        Ok(rest.strip_suffix('|').ok_or_else(|| l.err("a row ends with '|'"))?.split('|').map(|x| x.trim().to_string()).collect())
    };
    // The unit is named under the table: read the rows first.
    let rows: Vec<Vec<String>> = (0..NCOEF).map(|b| row(l, COEF_NAMES[b])).collect::<Result<_, _>>()?;
    let r2 = row(l, "adj. R^2")?;
    let chk = row(l, "direct check (error / allowed)")?;
    l.exact("")?;
    let units = l.prefixed("Units: coded in ")?;
    let (unit, _) = units.split_once(" per coded unit of u").ok_or_else(|| l.err("expected 'Units: coded in <unit> per coded unit of u'"))?;
    l.exact("")?;
    for (b, cells) in rows.iter().enumerate() {
        if cells.len() != 9 {
            return Err(format!("pairs.md {group} {}: {} columns, not 9", COEF_NAMES[b], cells.len()));
        }
        for (p, (pn, _, _)) in PAIRS.iter().enumerate() {
            let f = find(c, pn, response);
            coefficient(r, &group, &format!("{pn} {} coded", COEF_NAMES[b]), &cells[p], unit, f, |f| f.fit.beta[b])?;
            coefficient(r, &group, &format!("{pn} {} physical", COEF_NAMES[b]), &cells[3 + p], unit, f, |f| to_physical(&f.fit.beta, PHYSICAL_PER_CODED[p].0)[b])?;
            r.figure(&group, &format!("paper {} {}", crate::pairs::paper::PAPER_PAIRS[p], COEF_NAMES[b]), &cells[6 + p], "", paper[p][b + 1])?;
        }
    }
    if r2.len() != 9 || chk.len() != 9 {
        return Err(format!("pairs.md {group}: the adjusted R^2 and direct check rows have 9 columns"));
    }
    for (p, (pn, _, _)) in PAIRS.iter().enumerate() {
        match find(c, pn, response) {
            Some(f) => {
                r.figure(&group, &format!("{pn} adjusted R^2"), &r2[p], "", f.fit.adj_r2)?;
                let (ratio, note) = match chk[p].split_once(' ') {
                    Some((x, n)) => (x, n),
                    None => (chk[p].as_str(), ""),
                };
                r.figure(&group, &format!("{pn} direct check ratio"), ratio, "", f.check.ratio)?;
                r.word(&group, &format!("{pn} direct check verdict"), note, if f.left_out { "(miss)" } else { "" });
            }
            None => {
                r.word(&group, &format!("{pn} adjusted R^2"), &r2[p], "-");
                r.word(&group, &format!("{pn} direct check ratio"), &chk[p], "-");
            }
        }
    }
    Ok(())
}

/// Read pairs.md back against pairs.json.
pub fn read_markdown(file: &PairsFile, md: &str) -> Result<Readback, String> {
    let mut l = Lines::new("pairs.md", md);
    let mut r = Readback::new("pairs.md");
    for c in &file.cells {
        l.exact(&format!("#### {}", c.cell))?;
        l.exact("")?;
        let tail = reference_point(&mut l, &mut r, c, "Reference point: ")?;
        if !tail.starts_with("Table 4 (") {
            return Err(l.err("expected the reference point, then 'Table 4 ('"));
        }
        l.exact("")?;
        md_table(&mut l, &mut r, c, MEAN_DELAY, &TABLE_4_DELAY)?;
        l.prefixed("Table 5 (")?;
        l.exact("")?;
        md_table(&mut l, &mut r, c, CELL_LEAKAGE, &TABLE_5_LEAKAGE)?;
    }
    l.exact("```")?;
    summary(&mut l, &mut r, file)?;
    l.exact("```")?;
    l.end()?;
    Ok(r)
}

/// The heading of fit.txt's VPB section (crate::flow::vpb_report).
pub use crate::flow::VPB_HEADING;

/// Read fit.txt's energy drawn through VPB per edge back against the
/// nominal runs of model.json: per cell, the greatest |E_VPB| over its arcs
/// and edges, and the value at the table point the line names.
pub fn read_vpb(models: &[crate::predict::model::CellModel], fit_txt: &str) -> Result<Readback, String> {
    let mut l = Lines::new("fit.txt", fit_txt);
    let mut r = Readback::new("fit.txt");
    while l.peek().is_some_and(|x| x != VPB_HEADING) {
        l.next("")?;
    }
    l.exact(VPB_HEADING)?;
    for m in models {
        let group = format!("{} VPB energy", m.cell);
        let rest = l.prefixed(&format!("  {:<8} ", m.cell))?;
        let tables: Vec<(&str, &str, Option<&crate::table::Table>)> = m.nominal.arcs.iter().flat_map(|a| [(a.pin.as_str(), "rise", a.rise_vpb_energy.as_ref()), (a.pin.as_str(), "fall", a.fall_vpb_energy.as_ref())]).collect();
        if tables.is_empty() || tables.iter().any(|t| t.2.is_none()) {
            r.word(&group, "recorded", rest, "not recorded in its nominal run");
            continue;
        }
        let greatest = tables.iter().flat_map(|t| t.2.unwrap().iter_points().map(|(_, _, v)| v.abs())).fold(0.0f64, f64::max);
        let body = rest.strip_prefix("greatest |E_VPB| ").ok_or_else(|| l.err("expected 'greatest |E_VPB| <q> at arc <pin> <edge>_power (<i>,<j>): <value> <unit>'"))?;
        let mut w = body.splitn(3, ' ');
        let (n, u, at) = (w.next().unwrap_or(""), w.next().unwrap_or(""), w.next().unwrap_or(""));
        r.figure(&group, "greatest |E_VPB|", n, u, greatest)?;
        let at = at.strip_prefix("at arc ").ok_or_else(|| l.err("expected 'at arc <pin> <edge>_power (<i>,<j>): <value> <unit>'"))?;
        let (place, value) = at.split_once(": ").ok_or_else(|| l.err("expected ': <value> <unit>' after the table point"))?;
        let (vn, vu) = quantity(value).ok_or_else(|| l.err("the value is not '<number> <unit>'"))?;
        let parsed = place.split_once(' ').and_then(|(pin, rest)| {
            let (edge, ij) = rest.split_once("_power (")?;
            let (i, j) = ij.strip_suffix(')')?.split_once(',')?;
            Some((pin, edge, i.parse::<usize>().ok()?, j.parse::<usize>().ok()?))
        });
        let (pin, edge, i, j) = parsed.ok_or_else(|| l.err("the table point is not '<pin> <edge>_power (<i>,<j>)'"))?;
        // The arcs of that pin and edge (a pin with several side vectors
        // has several): the printed value must be one of theirs at (i,j).
        let at_point: Vec<f64> = tables.iter().filter(|t| t.0 == pin && t.1 == edge).filter_map(|t| t.2.unwrap().values.get(i).and_then(|row| row.get(j)).copied()).collect();
        let Some(v) = at_point.iter().copied().min_by(|a, b| (a.abs() - greatest).abs().total_cmp(&(b.abs() - greatest).abs())) else {
            r.word(&group, "table point", place, "a point of an arc's rise or fall VPB table");
            continue;
        };
        r.figure(&group, "value at the named point", vn, vu, v)?;
    }
    Ok(r)
}

/// The README's item of "Design notes" that quotes fit.txt's VPB figures
/// (its first line begins so; its lines go on indented by two blanks).
pub const README_SUPPLY: &str = "- The supply: ";
/// Before the README's list of every cell's greatest |E_VPB|, each as
/// "<q> (<cell>)", parted by ", " and " and ".
pub const README_ENERGY_LEAD: &str = "the greatest |E_VPB| per output edge is ";
/// After the list: the greatest of them, "<q> (<cell>, arc <pin>
/// <edge>_power (<i>,<j>))".
pub const README_AT_MOST: &str = "; at most ";
/// The VPB part of the leakage: "<q> (<cell> `<state>`".
pub const README_LEAKAGE_LEAD: &str = "Of leakage the VPB part is at most ";
/// UNMET.md's row "each reported figure against an independent
/// simulation": "<q>, <cell>," or "<q>, <cell>)" follows.
pub const UNMET_VPB_LEAD: &str = "The energy drawn through VPB per edge, which `irsmith fit` prints and the README quotes (at most ";

/// One cell's line of fit.txt's VPB section: the table point it names
/// ("S rise_power (0,0)") and the signed value there (J), or None where
/// its nominal run did not record the VPB tables.
type FitVpb = (String, Option<(String, f64)>);

/// fit.txt's VPB section as printed (crate::flow::vpb_report): a line per
/// cell, each read with the readback's own SI prefixes.
fn fit_vpb_lines(fit_txt: &str) -> Result<Vec<FitVpb>, String> {
    let mut l = Lines::new("fit.txt", fit_txt);
    while l.peek().is_some_and(|x| x != VPB_HEADING) {
        l.next("")?;
    }
    l.exact(VPB_HEADING)?;
    let mut out = Vec::new();
    while l.peek().is_some_and(|x| x.starts_with("  ")) {
        let line = l.next("")?.trim();
        let (cell, rest) = line.split_once(' ').ok_or_else(|| l.err("expected '<cell> greatest |E_VPB| ...'"))?;
        let rest = rest.trim_start();
        if rest == "not recorded in its nominal run" {
            out.push((cell.to_string(), None));
            continue;
        }
        let at = rest.strip_prefix("greatest |E_VPB| ").and_then(|x| x.split_once(" at arc ")).map(|(_, at)| at).ok_or_else(|| l.err("expected 'greatest |E_VPB| <q> at arc <pin> <edge>_power (<i>,<j>): <value> <unit>'"))?;
        let (place, value) = at.split_once(": ").ok_or_else(|| l.err("expected ': <value> <unit>' after the table point"))?;
        let si = energy_si(value).ok_or_else(|| l.err("the value is not '<number> <energy unit>'"))?;
        out.push((cell.to_string(), Some((place.to_string(), si))));
    }
    if out.is_empty() {
        return Err(l.err("no cell's line under the VPB heading"));
    }
    Ok(out)
}

/// "3.046e-15 J" or "3.05 fJ" as its SI value; None where it is not a
/// number and an SI prefix on J.
fn energy_si(q: &str) -> Option<f64> {
    let (n, u) = quantity(q)?;
    u.ends_with('J').then_some(())?;
    Some(crate::readback::Number::parse(n)?.value * crate::readback::unit_scale(u)?)
}

/// A figure the README or UNMET.md quotes: its number and unit as printed,
/// the cell it names and (the greatest) the place it names.
#[derive(Clone, Debug, PartialEq)]
pub struct Quote {
    pub number: String,
    pub unit: String,
    pub cell: String,
    pub place: String,
}

impl Quote {
    /// The quoted SI value, the unit checked to be of `base` (J, A).
    fn si(&self, base: &str) -> Result<f64, String> {
        let scale = crate::readback::unit_scale(&self.unit).filter(|_| self.unit.ends_with(base)).ok_or_else(|| format!("'{} {}' ({}) is not a figure in an SI prefix on {base}", self.number, self.unit, self.cell))?;
        let n = crate::readback::Number::parse(&self.number).ok_or_else(|| format!("'{}' ({}) is not a number", self.number, self.cell))?;
        Ok(n.value * scale)
    }
    fn half_step_si(&self) -> f64 {
        crate::readback::Number::parse(&self.number).map_or(0.0, |n| n.half_step()) * crate::readback::unit_scale(&self.unit).unwrap_or(1.0)
    }
}

/// The README's "The supply" as it quotes the VPB part: every cell's
/// greatest |E_VPB| per output edge, the greatest of them, and the
/// greatest leakage part.
#[derive(Clone, Debug, PartialEq)]
pub struct SupplyQuotes {
    pub per_cell: Vec<Quote>,
    pub at_most: Quote,
    pub leakage: Quote,
}

/// "<number> <unit> (" and the rest after the bracket.
fn number_unit_open(s: &str) -> Option<(&str, &str, &str)> {
    let (n, rest) = s.split_once(' ')?;
    let (u, rest) = rest.split_once(" (")?;
    (!u.contains(' ')).then_some((n, u, rest))
}

/// The README's item "The supply", its lines joined, and its VPB quotes.
pub fn readme_supply(readme: &str) -> Result<SupplyQuotes, String> {
    let bad = |what: &str| format!("README.md, item \"The supply\": {what}");
    let mut lines = readme.lines().skip_while(|l| !l.starts_with(README_SUPPLY));
    let first = lines.next().ok_or_else(|| format!("README.md has no item beginning '{README_SUPPLY}'"))?;
    let mut item = first.to_string();
    for l in lines.take_while(|l| l.starts_with("  ") && !l.trim().is_empty()) {
        item.push(' ');
        item.push_str(l.trim());
    }
    let item = item.split_whitespace().collect::<Vec<_>>().join(" ");
    let (_, list) = item.split_once(README_ENERGY_LEAD).ok_or_else(|| bad(&format!("no '{README_ENERGY_LEAD}'")))?;
    let (list, rest) = list.split_once(README_AT_MOST).ok_or_else(|| bad(&format!("no '{README_AT_MOST}' after the list of cells")))?;
    let mut per_cell = Vec::new();
    for part in list.split(", ").flat_map(|p| p.split(" and ")) {
        let part = part.strip_prefix("and ").unwrap_or(part);
        let (n, u, cell) = number_unit_open(part).and_then(|(n, u, r)| Some((n, u, r.strip_suffix(')')?))).filter(|(_, _, c)| !c.contains([' ', ',', '('])).ok_or_else(|| bad(&format!("'{part}' is not '<number> <unit> (<cell>)'")))?;
        per_cell.push(Quote { number: n.into(), unit: u.into(), cell: cell.into(), place: String::new() });
    }
    let at_most = {
        let (n, u, r) = number_unit_open(rest).ok_or_else(|| bad("the greatest is not '<number> <unit> (<cell>, arc <pin> <edge>_power (<i>,<j>))'"))?;
        let (cell, r) = r.split_once(", arc ").ok_or_else(|| bad("the greatest names no ', arc <pin> <edge>_power (<i>,<j>)'"))?;
        let end = r.find(")").ok_or_else(|| bad("the greatest's table point is not closed"))?;
        if !r[end + 1..].starts_with(')') {
            return Err(bad("expected '))' after the greatest's table point"));
        }
        Quote { number: n.into(), unit: u.into(), cell: cell.into(), place: r[..=end].to_string() }
    };
    let (_, leak) = item.split_once(README_LEAKAGE_LEAD).ok_or_else(|| bad(&format!("no '{README_LEAKAGE_LEAD}'")))?;
    let leakage = {
        let (n, u, r) = number_unit_open(leak).ok_or_else(|| bad("the leakage part is not '<number> <unit> (<cell> `<state>`'"))?;
        let (cell, r) = r.split_once(" `").ok_or_else(|| bad("the leakage part names no state in backticks"))?;
        let (state, _) = r.split_once('`').ok_or_else(|| bad("the leakage part's state is not closed"))?;
        Quote { number: n.into(), unit: u.into(), cell: cell.into(), place: state.into() }
    };
    Ok(SupplyQuotes { per_cell, at_most, leakage })
}

/// UNMET.md's "at most <q>, <cell>" of the energy through VPB.
pub fn unmet_vpb(unmet: &str) -> Result<Quote, String> {
    let bad = |what: &str| format!("UNMET.md, row \"each reported figure against an independent simulation\": {what}");
    let (_, rest) = unmet.split_once(UNMET_VPB_LEAD).ok_or_else(|| bad(&format!("no '{UNMET_VPB_LEAD}'")))?;
    let (q, rest) = rest.split_once(", ").ok_or_else(|| bad("expected '<number> <unit>, <cell>'"))?;
    let (n, u) = quantity(q).ok_or_else(|| bad(&format!("'{q}' is not '<number> <unit>'")))?;
    let end = rest.find([',', ')']).ok_or_else(|| bad("the cell is not followed by ',' or ')'"))?;
    let cell = &rest[..end];
    if cell.is_empty() || cell.contains(' ') {
        return Err(bad(&format!("'{cell}' is not a cell's name")));
    }
    Ok(Quote { number: n.into(), unit: u.into(), cell: cell.into(), place: String::new() })
}

/// The README's and UNMET.md's VPB figures read back: the README's list
/// must name every committed cell once; each figure of a cell this run
/// modelled is tied to fit.txt's value at the point its line names (which
/// read_vpb ties to model.json's nominal run); the greatest the README and
/// UNMET.md quote must name the greatest of the README's list, to its
/// figure, and the greatest of this run's cells (no modelled cell's value
/// past it by more than half a unit of its last digit). The leakage part:
/// against the nominal runs' leakage records (model.json), the same way.
pub struct QuotedVpb {
    pub readme: Readback,
    pub unmet: Readback,
    /// The README's cells this run did not model: their figures not
    /// compared.
    pub not_compared: Vec<String>,
}

impl QuotedVpb {
    pub fn pass(&self) -> bool {
        self.readme.pass() && self.unmet.pass()
    }
    pub fn report(&self) -> String {
        let mut s = self.readme.report("out/reports/fit.txt (energy) and model.json's nominal leakage records (the VPB part), for the cells this run modelled");
        s.push_str(&self.unmet.report("README.md's list and out/reports/fit.txt"));
        if self.not_compared.is_empty() {
            s.push_str("README.md, \"The supply\": every listed cell compared on this run\n");
        } else {
            s.push_str(&format!("README.md, \"The supply\": not compared on this run (cells it did not model): {}\n", self.not_compared.join(", ")));
        }
        s
    }
}

/// The quote of the greatest, against the README's list (it must name the
/// list's greatest, at that figure) and the run's modelled cells.
fn greatest_quote(r: &mut Readback, group: &str, q: &Quote, list: &[Quote], fit: &[(String, String, f64)]) -> Result<(), String> {
    let mut best: Option<(&Quote, f64)> = None;
    for x in list {
        let v = x.si("J")?;
        if best.is_none_or(|(_, b)| v > b) {
            best = Some((x, v));
        }
    }
    let (top, top_v) = best.ok_or_else(|| format!("{} {group}: the README lists no cell", r.report))?;
    let named = list.iter().find(|x| x.cell == q.cell);
    let expected = match named {
        Some(x) if x.si("J")? == top_v => q.cell.clone(),
        _ => top.cell.clone(),
    };
    r.word(group, "cell named the greatest of the README's list", &q.cell, &expected);
    q.si("J")?;
    r.figure(group, "the greatest of the README's list", &q.number, &q.unit, top_v)?;
    if let Some((_, place, v)) = fit.iter().find(|f| f.0 == q.cell) {
        r.figure(group, "against fit.txt", &q.number, &q.unit, v.abs())?;
        if !q.place.is_empty() {
            r.word(group, "table point", &q.place, place);
        }
    }
    // No modelled cell past it (the greatest of them named, once).
    let bound = q.si("J")? + q.half_step_si() * (1.0 + 1e-9);
    if let Some((cell, _, v)) = fit.iter().filter(|f| f.2.abs() > bound).max_by(|a, b| a.2.abs().total_cmp(&b.2.abs())) {
        r.word(group, "cell named the greatest of this run's cells", &q.cell, &format!("{cell} ({})", crate::units::ENERGY.fixed(v.abs(), 3)));
    }
    Ok(())
}

pub fn read_quoted_vpb(models: &[crate::predict::model::CellModel], fit_txt: &str, readme: &str, unmet: &str) -> Result<QuotedVpb, String> {
    let lines = fit_vpb_lines(fit_txt)?;
    let mut fit: Vec<(String, String, f64)> = Vec::new();
    for m in models {
        match lines.iter().find(|l| l.0 == m.cell) {
            Some((_, Some((place, v)))) => fit.push((m.cell.clone(), place.clone(), *v)),
            Some((_, None)) => return Err(format!("fit.txt: cell {}'s VPB energy is not recorded in its nominal run: the README's figure of it cannot be compared (run `irsmith characterise --set nominal` and `irsmith fit` again)", m.cell)),
            None => return Err(format!("fit.txt: no line of cell {} under its VPB heading", m.cell)),
        }
    }
    let quotes = readme_supply(readme)?;
    let mut r = Readback::new("README.md");
    let committed: Vec<&str> = crate::cells::all().iter().map(|c| c.name).collect();
    for c in &committed {
        let n = quotes.per_cell.iter().filter(|q| q.cell == *c).count();
        r.word(&format!("{c} greatest |E_VPB|"), "times in the list of \"The supply\"", &n.to_string(), "1");
    }
    for q in &quotes.per_cell {
        if !committed.contains(&q.cell.as_str()) {
            r.word(&format!("{} greatest |E_VPB|", q.cell), "in the list of \"The supply\"", &q.cell, "a committed cell");
        }
        let group = format!("{} greatest |E_VPB|", q.cell);
        q.si("J")?;
        if let Some((_, _, v)) = fit.iter().find(|f| f.0 == q.cell) {
            r.figure(&group, "against fit.txt", &q.number, &q.unit, v.abs())?;
        }
    }
    greatest_quote(&mut r, "the greatest |E_VPB| (at most)", &quotes.at_most, &quotes.per_cell, &fit)?;
    // The leakage part, from the nominal runs' leakage records.
    let mut leak: Vec<(String, String, f64)> = Vec::new();
    for m in models {
        for s in &m.nominal.leakage {
            let v = s.vpb.ok_or_else(|| format!("model.json: cell {} state {}: the nominal run has no VPB part of its leakage: the README's figure cannot be compared", m.cell, s.when))?;
            leak.push((m.cell.clone(), s.when.clone(), v.abs()));
        }
    }
    let lq = &quotes.leakage;
    let lv = lq.si("A")?;
    let group = "the greatest leakage VPB part (at most)";
    if !committed.contains(&lq.cell.as_str()) {
        r.word(group, "cell", &lq.cell, "a committed cell");
    }
    if models.iter().any(|m| m.cell == lq.cell) {
        match leak.iter().find(|x| x.0 == lq.cell && x.1 == lq.place) {
            Some((_, _, v)) => r.figure(group, "against model.json's nominal leakage", &lq.number, &lq.unit, *v)?,
            None => r.word(group, "state", &lq.place, &format!("a leakage state of {}", lq.cell)),
        }
    }
    let bound = lv + lq.half_step_si() * (1.0 + 1e-9);
    if let Some((cell, state, v)) = leak.iter().filter(|x| x.2 > bound).max_by(|a, b| a.2.total_cmp(&b.2)) {
        r.word(group, "state named the greatest of this run's cells", &format!("{} `{}`", lq.cell, lq.place), &format!("{cell} `{state}` ({})", crate::units::CURRENT.fixed(*v, 3)));
    }
    let mut u = Readback::new("UNMET.md");
    let uq = unmet_vpb(unmet)?;
    greatest_quote(&mut u, "the energy drawn through VPB per edge (at most)", &uq, &quotes.per_cell, &fit)?;
    let modelled = |c: &str| models.iter().any(|m| m.cell == c);
    let mut not_compared: Vec<String> = quotes.per_cell.iter().filter(|q| !modelled(&q.cell)).map(|q| q.cell.clone()).collect();
    for (what, q) in [("the greatest |E_VPB|", &quotes.at_most), ("UNMET.md's greatest |E_VPB|", &uq), ("the leakage part", lq)] {
        if !modelled(&q.cell) {
            not_compared.push(format!("{what} (of {}: bounded only by this run's cells)", q.cell));
        }
    }
    Ok(QuotedVpb { readme: r, unmet: u, not_compared })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::pairs::fixtures::{case, file_of};
    use crate::pairs::report::{markdown, text};

    fn file_with_a_left_out_fit_and_a_sign_conflict() -> PairsFile {
        let mut f = file_of(&case());
        let k = f.cells[0].fits.iter().position(|x| x.kind == Kind::Energy).unwrap();
        f.cells[0].fits[k].left_out = true;
        f.cells[0].fits[k + 1].six_variable.sign_conflicts = vec!["beta_1".into(), "beta_12".into()];
        f
    }

    #[test]
    fn the_reports_as_written_read_back_clean() {
        for f in [file_of(&case()), file_with_a_left_out_fit_and_a_sign_conflict()] {
            let t = read_text(&f, &text(&f)).unwrap();
            assert!(t.pass(), "{:?}", t.miss_lines());
            // Every coefficient of every fit, coded and physical, is read.
            let n = f.cells[0].fits.len();
            assert!(t.ties.len() > 2 * NCOEF * n, "{} figures for {n} fits", t.ties.len());
            let m = read_markdown(&f, &markdown(&f)).unwrap();
            assert!(m.pass(), "{:?}", m.miss_lines());
            assert!(m.ties.len() >= 2 * 9 * NCOEF, "{}", m.ties.len());
        }
    }

    /// The specification's planted fault: the energy coefficients printed
    /// in pJ under the label fJ (1000 times too small), and a factor of 2;
    /// each is a MISS naming the cell, the response (arc and table), the
    /// printed value, the value it should print and the ratio.
    #[test]
    fn energies_printed_at_a_wrong_scale_are_caught() {
        let f = file_of(&case());
        let fit = f.cells[0].fits.iter().find(|x| x.kind == Kind::Energy && x.pair == "Vth").unwrap();
        let resp = fit.response.clone();
        let good = format!("{:.4e}", fit.fit.beta[0] * 1e15);
        for factor in [1e-3, 2.0, 0.5] {
            let bad = format!("{:.4e}", fit.fit.beta[0] * 1e15 * factor);
            let t = text(&f);
            // The first energy block's beta_1 on Vth: the line's first number.
            let from = t.find(&format!("  {resp} (nominal")).unwrap();
            let row = from + t[from..].find("    beta_1 ").unwrap();
            let at = row + t[row..].find(&good).unwrap();
            let planted = format!("{}{bad}{}", &t[..at], &t[at + good.len()..]);
            let r = read_text(&f, &planted).unwrap();
            let m = r.miss_lines();
            assert_eq!(m.len(), 1, "{factor}: {m:?}");
            assert!(m[0].starts_with(&format!("MISS nand2_1 {resp}, pairs.txt, Vth beta_1 coded: printed {bad} fJ, should print {good} fJ")), "{}", m[0]);
            assert!(crate::readback::Number::parse(m[0].split(", ratio ").nth(1).unwrap().split(')').next().unwrap()).unwrap().value > 1.0);
        }
        // The label changed and the values not: pJ read as pJ are 1000
        // times too large.
        let t = text(&f).replacen("coded, fJ", "coded, pJ", 1);
        let r = read_text(&f, &t).unwrap();
        assert!(!r.pass() && r.miss_lines().iter().any(|m| m.contains("1.000e-3 times the printed value") || m.contains("0.001000 times")), "{:?}", r.miss_lines());
    }

    /// The whole energy scale 1000 times too small, as the planted fault
    /// does it: every energy figure of pairs.txt misses, each response's
    /// group once, and no delay or leakage group.
    #[test]
    fn the_planted_scale_misses_every_energy_response_and_nothing_else() {
        let f = file_with_a_left_out_fit_and_a_sign_conflict();
        let planted = text_with_energy_scale(&f, 1e12);
        let r = read_text(&f, &planted).unwrap();
        let m = r.miss_lines();
        let energy: Vec<&str> = response_names(&f.cells[0], Kind::Energy);
        for e in &energy {
            assert!(m.iter().any(|x| x.starts_with(&format!("MISS nand2_1 {e}, pairs.txt, "))), "{e}: {m:?}");
        }
        assert!(m.iter().all(|x| energy.iter().any(|e| x.starts_with(&format!("MISS nand2_1 {e}, pairs.txt, ")))), "{m:?}");
    }

    /// pairs.txt as written with `k` per J in place of the reports' fJ:
    /// every energy figure (coefficients and check figures) rescaled,
    /// labels kept.
    fn text_with_energy_scale(f: &PairsFile, k: f64) -> String {
        let mut g = f.clone();
        for c in g.cells.iter_mut() {
            for x in c.fits.iter_mut().filter(|x| x.kind == Kind::Energy) {
                let s = k / 1e15;
                x.nominal *= s;
                for b in 0..NCOEF {
                    x.fit.beta[b] *= s;
                    x.fit.se[b] *= s;
                    x.six_variable.beta[b] *= s;
                    x.six_variable.se[b] *= s;
                    x.six_variable.diff[b] *= s;
                }
                x.check.worst_error *= s;
                x.check.allowed *= s;
                x.check.predicted *= s;
                x.check.direct *= s;
            }
        }
        text(&g)
    }

    /// Each kind of figure and word of pairs.txt, changed in one place,
    /// is a MISS of that group alone.
    #[test]
    fn one_changed_figure_or_word_is_one_miss() {
        let f = file_with_a_left_out_fit_and_a_sign_conflict();
        let t = text(&f);
        let line_of = |needle: &str| t.lines().find(|l| l.contains(needle)).unwrap().to_string();
        let nominal = line_of(" (nominal ");
        let check = line_of("direct check (6 points): pass: ");
        let six = line_of("six-variable model on this plane");
        let se = line_of("standard errors: pair fit");
        let coef = line_of("    beta_12 ");
        let energy_coef = t[t.find("Table 4 (internal energy)").unwrap()..].lines().find(|l| l.starts_with("    beta_22 ")).unwrap().to_string();
        let summary = line_of("Energy: worst direct-check ratio");
        for (line, changed) in [
            (nominal.clone(), doubled(&nominal, "(nominal ")),
            (check.clone(), doubled(&check, "(allowed ")),
            (check.clone(), doubled(&check, "predicted, ")),
            (check.clone(), check.replacen(": pass: ", ": MISS, left out: ", 1)),
            (six.clone(), doubled(&six, "pair minus six-variable: ")),
            (six.clone(), doubled(&six, "): coded ")),
            (se.clone(), doubled(&se, "; six-variable ")),
            (coef.clone(), doubled(&coef, "physical:")),
            (energy_coef.clone(), doubled(&energy_coef, "beta_22")),
            (summary.clone(), doubled(&summary, "least adjusted R^2 ")),
        ] {
            assert_ne!(changed, line);
            let planted = t.replacen(&line, &changed, 1);
            let r = read_text(&f, &planted).unwrap_or_else(|e| panic!("{changed}: {e}"));
            assert_eq!(r.miss_lines().len(), 1, "{changed}: {:?}", r.miss_lines());
        }
    }

    /// `line` with the first number after `marker` printed twice as large
    /// (or, where it is 0, a few units of its last digit) to its digits.
    fn doubled(line: &str, marker: &str) -> String {
        let at = line.find(marker).unwrap() + marker.len();
        let rest = &line[at..];
        let start = rest.find(|c: char| c.is_ascii_digit() || c == '-').unwrap();
        let len = rest[start..].find(|c: char| !(c.is_ascii_digit() || "-+.e".contains(c))).unwrap_or(rest.len() - start);
        let tok = &rest[start..start + len];
        let n = crate::readback::Number::parse(tok).unwrap_or_else(|| panic!("'{tok}' in {line}"));
        let v = if n.value == 0.0 { 8.0 * n.half_step() } else { 2.0 * n.value };
        format!("{}{}{}", &line[..at + start], n.same_digits(v), &rest[start + len..])
    }

    /// A line of another form, a missing line or one too many: the read
    /// fails (the gate cannot run), never a pass.
    #[test]
    fn a_garbled_or_cut_report_does_not_read() {
        let f = file_with_a_left_out_fit_and_a_sign_conflict();
        let t = text(&f);
        let lines: Vec<&str> = t.lines().collect();
        for k in [0, 2, 3, 7, 9, 12, 20, lines.len() - 4, lines.len() - 2] {
            let mut cut = lines.clone();
            cut.remove(k);
            let c = cut.join("\n");
            assert!(read_text(&f, &c).map(|r| !r.pass()).unwrap_or(true), "line {k} removed: '{}'", lines[k]);
        }
        assert!(read_text(&f, "").is_err());
        assert!(read_text(&f, &format!("{t}extra\n")).is_err());
        assert!(read_text(&f, &t.replacen("    beta_1 ", "    beta_1 x ", 1)).is_err());
        let md = markdown(&f);
        assert!(read_markdown(&f, &md.replacen("| beta_11 |", "| beta_11 | 1 |", 1)).is_err());
        assert!(read_markdown(&f, &md.replacen("```\n", "", 1)).is_err());
        assert!(read_markdown(&f, "").is_err());
    }

    /// pairs.md: a delay coefficient printed in ns under ps, and the
    /// summary's energy check figures of a left-out fit in pJ under fJ.
    #[test]
    fn markdown_figures_at_a_wrong_scale_are_caught() {
        let f = file_with_a_left_out_fit_and_a_sign_conflict();
        let md = markdown(&f);
        let c = &f.cells[0];
        let md_fit = c.fits.iter().find(|x| x.pair == "L" && x.response == MEAN_DELAY).unwrap();
        let good = format!("{:.3e}", md_fit.fit.beta[2] * 1e12);
        let bad = format!("{:.3e}", md_fit.fit.beta[2] * 1e9);
        let row = md.find("| beta_11 |").unwrap();
        let at = row + md[row..].find(&format!(" {good} |")).unwrap() + 1;
        let planted = format!("{}{bad}{}", &md[..at], &md[at + good.len()..]);
        let r = read_markdown(&f, &planted).unwrap();
        assert!(r.miss_lines().iter().any(|m| m.starts_with(&format!("MISS nand2_1 {MEAN_DELAY}, pairs.md, "))), "{:?}", r.miss_lines());
        let left = c.fits.iter().find(|x| x.left_out).unwrap();
        let good = crate::pairs::report::si(left.check.predicted, Kind::Energy);
        let bad = format!("{:.3} fJ", left.check.predicted * 1e12);
        let planted = md.replacen(&format!("{good} predicted"), &format!("{bad} predicted"), 1);
        assert_ne!(planted, md);
        let r = read_markdown(&f, &planted).unwrap();
        assert!(r.miss_lines().iter().any(|m| m.starts_with(&format!("MISS nand2_1 {}, pairs.md, summary {} left out predicted: printed ", left.response, left.pair))), "{:?}", r.miss_lines());
    }

    #[test]
    fn the_vpb_section_reads_back_and_a_wrong_scale_is_caught() {
        let models = crate::validate::fixtures::models();
        let mut models: Vec<_> = models.into_iter().take(2).collect();
        for m in models.iter_mut() {
            for (k, a) in m.nominal.arcs.iter_mut().enumerate() {
                let t = a.rise_power.clone();
                let mut r = t.clone();
                let mut f = t.clone();
                for (i, row) in r.values.iter_mut().enumerate() {
                    for (j, v) in row.iter_mut().enumerate() {
                        *v = 1e-16 * (1.0 + i as f64 + 0.1 * j as f64 + k as f64);
                    }
                }
                for row in f.values.iter_mut() {
                    for v in row.iter_mut() {
                        *v = -0.5e-16;
                    }
                }
                a.rise_vpb_energy = Some(r);
                a.fall_vpb_energy = Some(f);
            }
        }
        let text = crate::flow::vpb_report(&models);
        let r = read_vpb(&models, &format!("Adjusted R^2 ...\n{text}\npair fits (irsmith pairs): ...\n")).unwrap();
        assert!(r.pass() && r.ties.len() == 4, "{:?} {:?}", r.ties, r.miss_lines());
        // The greatest printed in pJ under fJ.
        let line = text.lines().nth(1).unwrap();
        let (n, _) = line.split_once(" fJ at").unwrap();
        let n = n.rsplit(' ').next().unwrap();
        let v: f64 = n.parse().unwrap();
        let planted = text.replacen(line, &line.replacen(&format!("{n} fJ"), &format!("{:.2} fJ", v * 1e-3), 1), 1);
        let r = read_vpb(&models, &planted).unwrap();
        assert!(r.miss_lines().iter().any(|m| m.starts_with(&format!("MISS {} VPB energy, fit.txt, greatest |E_VPB|: printed ", models[0].cell))), "{:?}", r.miss_lines());
        // A cell missing from the section, or a garbled line.
        assert!(read_vpb(&models, VPB_HEADING).is_err());
        assert!(read_vpb(&models, &text.replacen("greatest |E_VPB|", "largest", 1)).is_err());
        assert!(read_vpb(&models, "no such section\n").is_err());
    }

    /// The committed cells' figures of a planted README, greatest last:
    /// mux2i_1 is the greatest, o21ai_1 the next.
    const LIST: [(&str, &str); 7] = [("inv_4", "0.48"), ("nand2_1", "0.47"), ("nand3_1", "1.00"), ("o21ai_1", "2.22"), ("xnor2_1", "2.07"), ("dlxtp_1", "1.50"), ("mux2i_1", "3.05")];

    /// The README's item "The supply" quoting `list`, the greatest as
    /// `at_most` (cell, figure) and the leakage part, wrapped as the README
    /// wraps it, between two other items.
    fn readme_of(list: &[(&str, &str)], at_most: (&str, &str), leak: (&str, &str, &str)) -> String {
        let items: Vec<String> = list.iter().map(|(c, v)| format!("{v} fJ ({c})")).collect();
        let (last, first) = items.split_last().unwrap();
        let body = format!(
            "{README_SUPPLY}the decks hold VPWR and VPB on two sources. VPWR alone would give less or more per edge by the VPB part, which `irsmith fit` prints: in the run of every cell {README_ENERGY_LEAD}{} and {last}{README_AT_MOST}{} fJ ({}, arc S rise_power (0,0)). {README_LEAKAGE_LEAD}{} pA ({} `{}`, the GIDL of the off PMOS into the n-well), from the nominal run's leakage records.",
            first.join(", "),
            at_most.1,
            at_most.0,
            leak.0,
            leak.1,
            leak.2
        );
        // Wrapped at 72 columns, its lines after the first indented by two.
        let mut out = String::from("## Design notes\n\n- The decks: one per cell.\n");
        let mut line = String::new();
        for w in body.split(' ') {
            if line.len() + 1 + w.len() > 72 {
                out.push_str(&line);
                out.push('\n');
                line = String::from(" ");
            }
            if !line.is_empty() {
                line.push(' ');
            }
            line.push_str(w);
        }
        out.push_str(&line);
        out.push_str("\n- The device models: a subset.\n");
        out
    }

    fn unmet_of(v: &str, cell: &str) -> String {
        format!("| each reported figure against an independent simulation (CI) | ... | {UNMET_VPB_LEAD}{v} fJ, {cell}, in the run of every cell), comes from the cell decks alone |\n")
    }

    /// fit.txt's VPB section with the signed value `v` (J) of each cell,
    /// as crate::flow::vpb_report prints it, between the fit report's
    /// other sections.
    fn fit_of(values: &[(&str, f64)]) -> String {
        let mut s = format!("Adjusted R^2 ...\n{VPB_HEADING}\n");
        for (c, v) in values {
            s.push_str(&format!("  {c:<8} greatest |E_VPB| {} at arc S rise_power (0,0): {v:.4e} J\n", crate::units::ENERGY.fixed(v.abs(), 2)));
        }
        s.push_str("pair fits (irsmith pairs): ...\n");
        s
    }

    /// The CI sample's models (inv_4, nand2_1, xnor2_1), each leakage
    /// state's VPB part 1, 2, ... pA, inv_4's `A` 5.4 pA the greatest.
    fn ci_models() -> Vec<crate::predict::model::CellModel> {
        let mut ms: Vec<_> = crate::validate::fixtures::models().into_iter().filter(|m| ["inv_4", "nand2_1", "xnor2_1"].contains(&m.cell.as_str())).collect();
        for m in ms.iter_mut() {
            for (k, l) in m.nominal.leakage.iter_mut().enumerate() {
                l.vpb = Some(if m.cell == "inv_4" && l.when == "A" { -5.4e-12 } else { 1e-12 * (1.0 + k as f64) });
            }
        }
        assert!(ms.len() == 3 && ms.iter().any(|m| m.cell == "inv_4" && m.nominal.leakage.iter().any(|l| l.when == "A")));
        ms
    }

    fn ci_fit(inv_4: f64) -> String {
        fit_of(&[("inv_4", inv_4), ("nand2_1", 0.471e-15), ("xnor2_1", -2.068e-15)])
    }

    fn judged(models: &[crate::predict::model::CellModel], fit: &str, readme: &str, unmet: &str) -> QuotedVpb {
        read_quoted_vpb(models, fit, readme, unmet).unwrap_or_else(|e| panic!("{e}"))
    }

    const LEAK: (&str, &str, &str) = ("5.4", "inv_4", "A");

    #[test]
    fn the_quoted_vpb_figures_read_back_and_name_what_was_not_compared() {
        let q = judged(&ci_models(), &ci_fit(-0.4812e-15), &readme_of(&LIST, ("mux2i_1", "3.05"), LEAK), &unmet_of("3.05", "mux2i_1"));
        assert!(q.pass(), "{}", q.report());
        // inv_4, nand2_1 and xnor2_1 against fit.txt, and the leakage part.
        assert_eq!(q.readme.ties.iter().filter(|t| t.figure == "against fit.txt").count(), 3, "{:?}", q.readme.ties);
        assert!(q.readme.ties.iter().any(|t| t.figure == "against model.json's nominal leakage"));
        assert_eq!(q.not_compared[..4], ["nand3_1", "o21ai_1", "dlxtp_1", "mux2i_1"]);
        assert!(q.report().contains("not compared on this run (cells it did not model): nand3_1, o21ai_1, dlxtp_1, mux2i_1, the greatest |E_VPB| (of mux2i_1"), "{}", q.report());
        // Every cell modelled (a run of every cell): nothing left out.
        let mut all = crate::validate::fixtures::models();
        for m in all.iter_mut() {
            for l in m.nominal.leakage.iter_mut() {
                l.vpb = Some(if m.cell == "inv_4" && l.when == "A" { 5.4e-12 } else { 1e-12 });
            }
        }
        let values: Vec<(&str, f64)> = LIST.iter().map(|(c, v)| (*c, v.parse::<f64>().unwrap() * 1e-15)).collect();
        let q = judged(&all, &fit_of(&values), &readme_of(&LIST, ("mux2i_1", "3.05"), LEAK), &unmet_of("3.05", "mux2i_1"));
        assert!(q.pass() && q.not_compared.is_empty(), "{}", q.report());
        assert!(q.report().contains("every listed cell compared on this run"));
        // fit.txt says mux2i_1's greatest is 3.20 fJ: the list, the README's
        // greatest and UNMET.md's each miss.
        let mut v2 = values.clone();
        v2[6].1 = 3.2e-15;
        let q = judged(&all, &fit_of(&v2), &readme_of(&LIST, ("mux2i_1", "3.05"), LEAK), &unmet_of("3.05", "mux2i_1"));
        let m = q.readme.miss_lines();
        assert!(m.iter().any(|x| x.starts_with("MISS mux2i_1 greatest |E_VPB|, README.md, against fit.txt: printed 3.05 fJ, should print 3.20 fJ")), "{m:?}");
        assert!(m.iter().any(|x| x.starts_with("MISS the greatest |E_VPB| (at most), README.md, ")), "{m:?}");
        assert!(!q.unmet.pass(), "{}", q.report());
    }

    /// One modelled cell's figure just inside and just past half a unit of
    /// its last printed digit, on each side.
    #[test]
    fn a_quoted_figure_past_half_a_unit_on_either_side_misses() {
        let (readme, unmet) = (readme_of(&LIST, ("mux2i_1", "3.05"), LEAK), unmet_of("3.05", "mux2i_1"));
        for (v, pass) in [(0.4751e-15, true), (0.4749e-15, false), (0.4849e-15, true), (0.4851e-15, false), (-0.4851e-15, false), (-0.4849e-15, true)] {
            let q = judged(&ci_models(), &ci_fit(v), &readme, &unmet);
            assert_eq!(q.pass(), pass, "{v}: {}", q.report());
            if !pass {
                let m = q.readme.miss_lines();
                assert!(m.len() == 1 && m[0].starts_with("MISS inv_4 greatest |E_VPB|, README.md, against fit.txt: printed 0.48 fJ, should print "), "{v}: {m:?}");
            }
        }
        // The leakage part, likewise (5.4 pA printed; 5.35 and 5.45 pA the
        // edges).
        for (v, pass) in [(5.3501e-12, true), (5.3499e-12, false), (5.4499e-12, true), (5.4501e-12, false)] {
            let mut ms = ci_models();
            ms[0].nominal.leakage.iter_mut().find(|l| l.when == "A").unwrap().vpb = Some(v);
            let q = judged(&ms, &ci_fit(-0.4812e-15), &readme, &unmet);
            assert_eq!(q.pass(), pass, "{v}: {}", q.report());
        }
    }

    /// A cell missing from the README's list (modelled on this run or
    /// not), a cell twice, or one no description names: each misses.
    #[test]
    fn a_cell_missing_from_the_list_misses() {
        let unmet = unmet_of("3.05", "mux2i_1");
        for gone in ["inv_4", "dlxtp_1", "mux2i_1"] {
            let list: Vec<(&str, &str)> = LIST.iter().copied().filter(|(c, _)| *c != gone).collect();
            let at = if gone == "mux2i_1" { ("o21ai_1", "2.22") } else { ("mux2i_1", "3.05") };
            let q = judged(&ci_models(), &ci_fit(-0.4812e-15), &readme_of(&list, at, LEAK), &unmet_of(at.1, at.0));
            let m = q.readme.miss_lines();
            assert!(m.iter().any(|x| x.starts_with(&format!("MISS {gone} greatest |E_VPB|, README.md, times in the list of \"The supply\": printed '0', the source gives '1'"))), "{gone}: {m:?}");
            let _ = &unmet;
        }
        let mut twice = LIST.to_vec();
        twice.push(("nand2_1", "0.47"));
        assert!(!judged(&ci_models(), &ci_fit(-0.4812e-15), &readme_of(&twice, ("mux2i_1", "3.05"), LEAK), &unmet).pass());
        let mut other = LIST.to_vec();
        other.push(("nokit_cell", "0.10"));
        let q = judged(&ci_models(), &ci_fit(-0.4812e-15), &readme_of(&other, ("mux2i_1", "3.05"), LEAK), &unmet);
        assert!(q.readme.miss_lines().iter().any(|x| x.contains("nokit_cell") && x.contains("a committed cell")), "{}", q.report());
    }

    /// The greatest named wrong: the README's "at most" or UNMET.md's
    /// naming a smaller cell of the list (the list in either order), or a
    /// figure that is not its cell's; and a modelled cell greater than
    /// the quoted greatest.
    #[test]
    fn an_at_most_that_does_not_name_the_greatest_misses() {
        let mut reversed = LIST.to_vec();
        reversed.reverse();
        for list in [LIST.to_vec(), reversed] {
            let good = (readme_of(&list, ("mux2i_1", "3.05"), LEAK), unmet_of("3.05", "mux2i_1"));
            assert!(judged(&ci_models(), &ci_fit(-0.4812e-15), &good.0, &good.1).pass());
            // The README's greatest and UNMET.md's name o21ai_1 (2.22 fJ).
            let q = judged(&ci_models(), &ci_fit(-0.4812e-15), &readme_of(&list, ("o21ai_1", "2.22"), LEAK), &good.1);
            let m = q.readme.miss_lines();
            assert!(m.iter().any(|x| x.contains("cell named the greatest of the README's list: printed 'o21ai_1', the source gives 'mux2i_1'")), "{m:?}");
            assert!(q.unmet.pass());
            let q = judged(&ci_models(), &ci_fit(-0.4812e-15), &good.0, &unmet_of("2.22", "o21ai_1"));
            assert!(q.readme.pass() && !q.unmet.pass(), "{}", q.report());
            assert!(q.unmet.miss_lines().iter().any(|x| x.starts_with("MISS the energy drawn through VPB per edge (at most), UNMET.md, cell named the greatest of the README's list: printed 'o21ai_1'")), "{}", q.report());
            // The least named the greatest, at the greatest's figure.
            let q = judged(&ci_models(), &ci_fit(-0.4812e-15), &readme_of(&list, ("nand2_1", "3.05"), LEAK), &unmet_of("3.05", "nand2_1"));
            assert!(!q.readme.pass() && !q.unmet.pass(), "{}", q.report());
            // The right cell at another figure.
            let q = judged(&ci_models(), &ci_fit(-0.4812e-15), &readme_of(&list, ("mux2i_1", "2.22"), LEAK), &unmet_of("2.22", "mux2i_1"));
            assert!(q.readme.miss_lines().iter().any(|x| x.contains("the greatest of the README's list: printed 2.22 fJ, should print 3.05 fJ")), "{}", q.report());
            assert!(!q.unmet.pass());
        }
        // A modelled cell past the quoted greatest (the list and its
        // greatest agree with each other, not with the run): xnor2_1 at
        // 3.10 fJ misses its own figure and bounds the greatest.
        let fit = fit_of(&[("inv_4", -0.4812e-15), ("nand2_1", 0.471e-15), ("xnor2_1", -3.1e-15)]);
        let q = judged(&ci_models(), &fit, &readme_of(&LIST, ("mux2i_1", "3.05"), LEAK), &unmet_of("3.05", "mux2i_1"));
        assert!(q.readme.miss_lines().iter().any(|x| x.contains("cell named the greatest of this run's cells: printed 'mux2i_1', the source gives 'xnor2_1 (3.1")), "{}", q.report());
        assert!(q.unmet.miss_lines().iter().any(|x| x.contains("the source gives 'xnor2_1")), "{}", q.report());
        // The leakage part named at a smaller state, and at a greater
        // state of a cell the run did not model (bounded by inv_4's).
        let q = judged(&ci_models(), &ci_fit(-0.4812e-15), &readme_of(&LIST, ("mux2i_1", "3.05"), ("1.0", "inv_4", "!A")), &unmet_of("3.05", "mux2i_1"));
        assert!(q.readme.miss_lines().iter().any(|x| x.contains("state named the greatest of this run's cells: printed 'inv_4 `!A`', the source gives 'inv_4 `A` (5.4")), "{}", q.report());
        let q = judged(&ci_models(), &ci_fit(-0.4812e-15), &readme_of(&LIST, ("mux2i_1", "3.05"), ("2.0", "mux2i_1", "S")), &unmet_of("3.05", "mux2i_1"));
        assert!(!q.readme.pass(), "{}", q.report());
        let q = judged(&ci_models(), &ci_fit(-0.4812e-15), &readme_of(&LIST, ("mux2i_1", "3.05"), ("6.0", "mux2i_1", "S")), &unmet_of("3.05", "mux2i_1"));
        assert!(q.pass() && q.report().contains("the leakage part (of mux2i_1"), "{}", q.report());
        // A state the named cell does not have.
        let q = judged(&ci_models(), &ci_fit(-0.4812e-15), &readme_of(&LIST, ("mux2i_1", "3.05"), ("5.4", "inv_4", "B")), &unmet_of("3.05", "mux2i_1"));
        assert!(!q.readme.pass(), "{}", q.report());
    }

    /// What does not read is an error (the gate cannot run, which fails),
    /// never a pass or a skip.
    #[test]
    fn a_missing_or_unreadable_quote_does_not_read() {
        let (ms, fit) = (ci_models(), ci_fit(-0.4812e-15));
        let (readme, unmet) = (readme_of(&LIST, ("mux2i_1", "3.05"), LEAK), unmet_of("3.05", "mux2i_1"));
        assert!(read_quoted_vpb(&ms, &fit, &readme, &unmet).is_ok());
        for bad in [
            readme.replace(README_SUPPLY, "- The rails: "),
            readme.replace("the greatest |E_VPB|", "the largest |E_VPB|"),
            readme.replacen("0.48 fJ (inv_4)", "0.48 fJ inv_4", 1),
            readme.replacen("0.48 fJ (inv_4)", "about 0.48 fJ (inv_4)", 1),
            readme.replacen("0.48 fJ (inv_4)", "0.48 ps (inv_4)", 1),
            readme.replacen("0.48 fJ (inv_4)", "0.4x8 fJ (inv_4)", 1),
            readme.replacen("(mux2i_1);", "(mux2i_1),", 1),
            readme.replacen(", arc S", " arc S", 1),
            readme.replacen("Of leakage the VPB", "Of leakage, the VPB", 1),
            readme.replacen("5.4 pA", "5.4 fJ", 1),
            readme.replacen("(inv_4 `A`", "(inv_4 A", 1),
            String::new(),
        ] {
            assert_ne!(bad, readme);
            assert!(read_quoted_vpb(&ms, &fit, &bad, &unmet).is_err(), "{bad}");
        }
        for bad in [unmet.replace("prints and the README quotes", "reports and the README quotes"), unmet.replacen("3.05 fJ", "3.05fJ", 1), unmet.replacen("3.05 fJ", "3.05 fF", 1), String::new()] {
            assert_ne!(bad, unmet);
            assert!(read_quoted_vpb(&ms, &fit, &readme, &bad).is_err(), "{bad}");
        }
        // fit.txt without its VPB section, without a modelled cell's line,
        // or with it not recorded; a nominal run without the leakage's VPB
        // part.
        for bad in [fit.replace(VPB_HEADING, "energy through VPB:"), fit.replace("  nand2_1 ", "  nand3_1 "), fit.replacen("greatest |E_VPB| 0.48 fJ at arc S rise_power (0,0): -4.8120e-16 J", "not recorded in its nominal run", 1), fit.replacen("-4.8120e-16 J", "-4.8120e-16 A", 1)] {
            assert_ne!(bad, fit);
            assert!(read_quoted_vpb(&ms, &bad, &readme, &unmet).is_err(), "{bad}");
        }
        let mut ms = ci_models();
        ms[1].nominal.leakage[0].vpb = None;
        assert!(read_quoted_vpb(&ms, &fit, &readme, &unmet).is_err());
    }
}
