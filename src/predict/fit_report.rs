//! Parts of the fit report (`irsmith fit`, reports/fit.txt): the paper's
//! adjusted R^2 figures, printed beside ours for comparison only, and the
//! adjusted R^2 of a latch's constraint fits per table.
use super::model::CellModel;
use crate::fit::{class_summary, NTERMS};

/// The paper's adjusted R^2 of its inverter delay fit ("An Approach for
/// Reducing Leakage Current Variation due to Manufacturing Variability",
/// Section 3.3). A comparison only: no figure of ours is judged by it.
pub const PAPER_ADJ_R2_DELAY: f64 = 0.995;
/// The paper's adjusted R^2 of its inverter leakage fit (the same paper,
/// Section 3.3); a comparison only, as PAPER_ADJ_R2_DELAY.
pub const PAPER_ADJ_R2_LEAKAGE: f64 = 0.968;

/// The paper's figure for a response class of the cells' fits, as the
/// report prints it beside ours.
pub fn paper_note(class: &str) -> String {
    match class {
        "delay" => format!("paper (inverter delay, for comparison only): {PAPER_ADJ_R2_DELAY}"),
        "leakage" => format!("paper (inverter leakage, for comparison only): {PAPER_ADJ_R2_LEAKAGE}; here the channel part of each state"),
        "leakage_other" => "junction and GIDL parts; paper: no figure".into(),
        _ => "paper: no figure".into(),
    }
}

/// One constraint entry's adjusted R^2, its cell and the points of that
/// cell's constraint fit.
type Entry<'a> = (f64, &'a str, usize);

/// The adjusted R^2 of every latch's constraint fits, per table (pooled over
/// the latch cells, as the cells' classes are over the cells): min, median
/// and max, or NaN where a fit had no residual degrees of freedom (as many
/// points as Eq. (1) has terms, or fewer), said so and never printed as a
/// number. A model without a latch says it has no constraint fits. A value
/// that is not a number for another reason, or a model whose values do not
/// split into its tables, is an error naming the cell.
pub fn constraint_section(models: &[CellModel]) -> Result<String, String> {
    let latches: Vec<(&str, &super::constraint_model::ConstraintModel)> = models.iter().filter_map(|m| m.constraints.as_ref().map(|c| (m.cell.as_str(), c))).collect();
    if latches.is_empty() {
        return Ok("Adjusted R^2 of the latch constraint fits: none in this model (it holds no latch cell)\n".into());
    }
    let mut s = String::from("Adjusted R^2 of the latch constraint fits per table (min / median / max over the table's entries)\n");
    s.push_str(&format!("points per constraint fit: {}\n", latches.iter().map(|(c, m)| format!("{c} {}", m.n_points)).collect::<Vec<_>>().join(", ")));
    // Table name -> its entries, in fit order.
    let mut tables: Vec<(String, Vec<Entry>)> = Vec::new();
    for (cell, c) in &latches {
        for (name, v) in c.adj_r2_by_table()? {
            let at = match tables.iter().position(|(n, _)| *n == name) {
                Some(k) => k,
                None => {
                    tables.push((name, Vec::new()));
                    tables.len() - 1
                }
            };
            tables[at].1.extend(v.into_iter().map(|a| (a, *cell, c.n_points)));
        }
    }
    for (name, vals) in &tables {
        let mut finite = Vec::new();
        let mut undefined: Vec<(&str, usize)> = Vec::new();
        let mut n_undefined = 0;
        for (a, cell, n) in vals {
            if a.is_finite() {
                finite.push(*a);
            } else if a.is_nan() && *n <= NTERMS {
                n_undefined += 1;
                if !undefined.contains(&(*cell, *n)) {
                    undefined.push((*cell, *n));
                }
            } else {
                return Err(format!("cell {cell} {name}: adjusted R^2 {a} from a fit on {n} points of {NTERMS} terms: not the NaN of a fit without residual degrees of freedom"));
            }
        }
        let mut line = format!("{name:<31} ");
        if !finite.is_empty() {
            let sm = class_summary(&finite).map_err(|e| format!("adjusted R^2 of {name}: {e}"))?;
            line.push_str(&format!("min {:.5}  median {:.5}  max {:.5}  ({} responses)", sm.min, sm.median, sm.max, sm.count));
        }
        if n_undefined > 0 {
            if !finite.is_empty() {
                line.push_str("; ");
            }
            let why: Vec<String> = undefined.iter().map(|(c, n)| format!("{c} fitted on {n} points for {NTERMS} terms")).collect();
            line.push_str(&format!("NaN for {n_undefined} of {} responses (no residual degrees of freedom: {})", vals.len(), why.join(", ")));
        }
        s.push_str(&line);
        s.push_str("   paper: no figure\n");
    }
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::predict::model::CLASSES;

    /// The fixture models (every cell of cells/, the latch with its
    /// constraint model) with adjusted R^2 values filled in: `cells` for
    /// every class of every cell, `cons` for the latch's constraint entries
    /// (42: two groups of two 3 x 3 tables, two 3-entry columns).
    fn models(cells: &[f64], cons: &dyn Fn(usize) -> f64) -> Vec<CellModel> {
        let mut ms = crate::validate::fixtures::models();
        for m in ms.iter_mut() {
            m.adj_r2 = CLASSES.iter().map(|c| (c.to_string(), cells.to_vec())).collect();
            if let Some(c) = m.constraints.as_mut() {
                c.n_points = 50;
                c.adj_r2 = (0..42).map(cons).collect();
            }
        }
        ms
    }

    fn line<'a>(report: &'a str, name: &str) -> &'a str {
        report.lines().find(|l| l.starts_with(name)).unwrap_or_else(|| panic!("no line {name} in:\n{report}"))
    }

    /// The report of models with a latch holds the constraint section with
    /// a line per table beside the cells' classes, and the paper's figures
    /// from the constants, marked as a comparison.
    #[test]
    fn the_fit_report_shows_the_constraint_fits() {
        let ms = models(&[0.99, 0.98], &|k| 0.9 + 0.001 * k as f64);
        let r = crate::flow::fit_report(&ms).unwrap();
        assert!(r.contains("Adjusted R^2 of the latch constraint fits per table"), "{r}");
        assert!(r.contains("points per constraint fit: dlxtp_1 50"), "{r}");
        let l = line(&r, "setup_falling rise_constraint");
        assert!(l.contains("min 0.90000  median 0.90400  max 0.90800  (9 responses)"), "{l}");
        let l = line(&r, "min_pulse_width (data falling)");
        assert!(l.contains("min 0.93900  median 0.94000  max 0.94100  (3 responses)"), "{l}");
        for t in ["setup_falling fall_constraint", "hold_falling rise_constraint", "hold_falling fall_constraint", "min_pulse_width (data rising)"] {
            line(&r, t);
        }
        assert!(line(&r, "delay ").contains(&format!("for comparison only): {PAPER_ADJ_R2_DELAY}")));
        assert!(line(&r, "leakage ").contains(&format!("for comparison only): {PAPER_ADJ_R2_LEAKAGE}")));
        // The cells' section stays before the constraints'.
        assert!(r.find("Eq. (1) fits per response class").unwrap() < r.find("latch constraint fits").unwrap());
        // A model without the latch says so.
        let no_latch: Vec<CellModel> = ms.into_iter().filter(|m| m.constraints.is_none()).collect();
        let r = crate::flow::fit_report(&no_latch).unwrap();
        assert!(r.contains("latch constraint fits: none in this model"), "{r}");
    }

    /// The least and greatest of a table are its own whatever the order of
    /// its entries: unequal values, ascending and descending.
    #[test]
    fn min_and_max_of_a_table_in_both_orders() {
        for order in [|k: usize| 0.5 + 0.01 * k as f64, |k: usize| 0.92 - 0.01 * k as f64] {
            let r = constraint_section(&models(&[1.0], &order)).unwrap();
            // setup_falling rise_constraint is entries 0..9: 0.50 .. 0.58
            // ascending, 0.92 .. 0.84 descending.
            let l = line(&r, "setup_falling rise_constraint");
            let want = if order(0) < order(8) { "min 0.50000  median 0.54000  max 0.58000" } else { "min 0.84000  median 0.88000  max 0.92000" };
            assert!(l.contains(want), "{l}");
        }
    }

    /// A fit with as many points as terms has no residual degrees of
    /// freedom: its adjusted R^2 is NaN, printed as NaN with the reason,
    /// never as a number; some entries NaN (a second latch fitted on too
    /// few points) gives the others' figures and the NaN count. A NaN on a
    /// fit that had degrees of freedom, or an infinite value, is an error.
    #[test]
    fn a_fit_without_residual_degrees_of_freedom_prints_nan() {
        let mut ms = models(&[1.0], &|_| f64::NAN);
        ms.iter_mut().filter_map(|m| m.constraints.as_mut()).for_each(|c| c.n_points = NTERMS);
        let r = constraint_section(&ms).unwrap();
        let l = line(&r, "hold_falling fall_constraint");
        assert!(l.contains("NaN for 9 of 9 responses (no residual degrees of freedom: dlxtp_1 fitted on 28 points for 28 terms)"), "{l}");
        assert!(!l.contains("min") && !l.contains("median"), "{l}");
        // A second latch (the fixture's, renamed) with finite values.
        let mut other = models(&[1.0], &|k| 0.7 + 0.001 * k as f64).into_iter().find(|m| m.constraints.is_some()).unwrap();
        other.cell = "nokit_latch".into();
        ms.push(other);
        let r = constraint_section(&ms).unwrap();
        let l = line(&r, "setup_falling rise_constraint");
        assert!(l.contains("min 0.70000  median 0.70400  max 0.70800  (9 responses); NaN for 9 of 18 responses"), "{l}");
        // NaN where the fit had residual degrees of freedom; infinity.
        for (v, n) in [(f64::NAN, NTERMS + 1), (f64::INFINITY, NTERMS)] {
            let mut ms = models(&[1.0], &|_| v);
            ms.iter_mut().filter_map(|m| m.constraints.as_mut()).for_each(|c| c.n_points = n);
            let e = constraint_section(&ms).unwrap_err();
            assert!(e.contains("cell dlxtp_1 setup_falling rise_constraint") && e.contains(&format!("on {n} points")), "{e}");
        }
        // Values that do not split into the tables.
        let mut ms = models(&[1.0], &|_| 0.9);
        ms.iter_mut().filter_map(|m| m.constraints.as_mut()).for_each(|c| {
            c.adj_r2.pop();
        });
        assert!(crate::flow::fit_report(&ms).unwrap_err().contains("41 adjusted R^2 values for 42"));
    }
}
