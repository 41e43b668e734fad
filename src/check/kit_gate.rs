//! The kit gate: the nominal Liberty against the shipped tt tables.
use super::compare::{median, rel_error};
use super::entry::{table_left_out, Exclusion};
use crate::cells::{self, CellDef};
use crate::deck::Kit;
use crate::flow::{read_models, Paths};
use crate::liberty::{self, Cell};
use std::fmt::Write;
use super::gates::*;
use super::accuracy::{liberty_table, written_cell};


/// Kit agreement at the nominal point: median relative error per cell over
/// its delay tables and over its power tables against the shipped tt tables.
pub fn kit_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    let models = read_models(&paths.model())?;
    let (kit_lib, kit_header) = liberty::read_library(&kit.liberty_tt).map_err(|e| e.to_string())?;
    let mut report = String::from("kit agreement at the nominal point: predicted Liberty against the shipped sky130_fd_sc_hd tt tables\n");
    let _ = writeln!(report, "limits (the specification's, plain netlists): median error over a cell's delay tables <= {:.0} %, over its power tables <= {:.0} %", 100.0 * KIT_DELAY_MEDIAN, 100.0 * KIT_POWER_MEDIAN);
    let mut medians = Vec::new();
    for m in &models {
        let def = cells::find(&m.cell).ok_or_else(|| format!("unknown cell {}", m.cell))?;
        let dir = paths.out.join("check").join("kit");
        // The nominal library is the characterised run: nothing left out.
        let ex: Vec<Exclusion> = Vec::new();
        let ours = written_cell(m, &crate::point::Coded::NOMINAL, &kit_header, &paths.root, &dir, &ex)?;
        let theirs = liberty::read_cell(&kit_lib, &kit_header, def.kit_name).map_err(|e| e.to_string())?;
        let (v, t) = kit_medians(def, &ours, &theirs, &mut report, &ex)?;
        let (dp, pp) = kit_verdict(v, t);
        let _ = writeln!(report, "cell {}: delay tables median {:.1} % ({}), power tables median {:.1} % ({})", m.cell, 100.0 * v, if dp { "PASS" } else { "MISS" }, 100.0 * t, if pp { "PASS" } else { "MISS" });
        medians.push((m.cell.clone(), v, t));
    }
    Ok(Outcome { gate: "kit".into(), pass: kit_cells_pass(&medians), report })
}

/// (delay median within its limit, power median within its limit); a NaN
/// median is a miss.
pub fn kit_verdict(delay_median: f64, power_median: f64) -> (bool, bool) {
    (delay_median <= KIT_DELAY_MEDIAN, power_median <= KIT_POWER_MEDIAN)
}

/// The kit gate over several cells: every cell within both limits.
pub fn kit_cells_pass(medians: &[(String, f64, f64)]) -> bool {
    !medians.is_empty() && medians.iter().all(|(_, d, p)| kit_verdict(*d, *p) == (true, true))
}

/// Median relative errors (delay tables, power tables) of `ours` against
/// `theirs`, read by table lookup at our grid points; per-class medians are
/// written to `report`.
pub fn kit_medians(def: &CellDef, ours: &Cell, theirs: &Cell, report: &mut String, ex: &[Exclusion]) -> Result<(f64, f64), String> {
    let mut delay = Vec::new();
    let mut power = Vec::new();
    for (class, _) in TABLE_CLASSES {
        let mut cls = Vec::new();
        for pin in def.inputs.iter().filter(|p| !table_left_out(ex, def.name, p, class)) {
            let o = liberty_table(ours, def.output, class, pin)?;
            let k = liberty_table(theirs, def.output, class, pin)?;
            for (i, j, v) in o.iter_points() {
                let kv = k.lookup(o.index_1[i], o.index_2[j]);
                cls.push(rel_error(v, kv));
            }
        }
        let med = median(&cls)?;
        let _ = writeln!(report, "  {} {class:<16} median {:.1} %", def.name, 100.0 * med);
        if class.ends_with("_power") {
            power.extend(cls);
        } else {
            delay.extend(cls);
        }
    }
    Ok((median(&delay)?, median(&power)?))
}


#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_gate_fails_when_one_cell_misses_one_term() {
        let ok = |c: &str| (c.to_string(), 0.2, 0.3);
        assert!(kit_cells_pass(&[ok("a"), ok("b"), ok("c")]));
        for (d, p) in [(0.2501, 0.3), (0.2, 0.4001)] {
            for k in 0..3 {
                let mut v = vec![ok("a"), ok("b"), ok("c")];
                v[k] = ("x".into(), d, p);
                assert!(!kit_cells_pass(&v), "cell {k} with medians {d} {p}");
            }
        }
        assert!(!kit_cells_pass(&[]), "no cell compared is not a pass");
    }

    #[test]
    fn kit_median_limits_just_inside_and_just_past() {
        assert!(kit_verdict(0.2499, 0.3999) == (true, true));
        assert!(kit_verdict(0.2501, 0.3999) == (false, true));
        assert!(kit_verdict(0.2499, 0.4001) == (true, false));
        assert!(kit_verdict(f64::NAN, 0.1) == (false, true), "an undecided median is a miss");
    }

}
