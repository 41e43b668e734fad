//! The gates on our netlists and the simulation cache, and the entries
//! gate: each Liberty entry type against an independent deck.
use super::compare::{judge, Item};
use super::entry::{leakage_left_out, table_left_out, Exclusion};
use crate::cells::{self};
use crate::deck::Kit;
use crate::flow::Paths;
use crate::liberty::{self};
use std::fmt::Write;
use super::gates::*;
use super::accuracy::{liberty_table, result_table};

/// Our netlists against the kit cells' pins, widths, lengths and fingers.
pub fn netlists_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    let kit_spice = std::fs::read_to_string(&kit.cell_spice).map_err(|e| format!("cannot read {}: {e}", kit.cell_spice.display()))?;
    let mut report = String::from("our netlists against the kit cells they are sized like (pins, W, L, finger count)\n");
    let mut pass = true;
    for c in cells::CELLS {
        let n = crate::deck::Netlist::read(&c.netlist_path(&paths.root))?;
        let (ports, devs) = crate::deck::netlist::kit_devices(&kit_spice, c.kit_name)?;
        let d = crate::deck::netlist::compare_with_kit(&n, &ports, &devs);
        let _ = writeln!(report, "{} {} vs {}: {}", if d.is_empty() { "PASS" } else { "MISS" }, c.name, c.kit_name, if d.is_empty() { "same sizes".to_string() } else { d.join("; ") });
        pass &= d.is_empty();
    }
    Ok(Outcome { gate: "netlists".into(), pass, report })
}

/// The cache returns what a fresh run gives: inv_4 at the nominal point and
/// at the point that differs from it only in L (both L ratios 1.10) run
/// through one new cache, then the L point again with no cache. The two runs
/// of the L point must agree within the held-out limits; a cache key that
/// missed the L values would hand back the nominal results.
pub fn cache_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    use crate::sim::cache::Cache;
    use crate::sim::characterise::{NamedPoint, Setup};
    use crate::sim::pool::Pool;
    let cell = cells::find("inv_4").expect("inv_4 is a cell");
    let (setup, _, _) = Setup::from_kit(kit.clone(), &paths.root, vec![cell])?;
    let work = paths.out.join("check").join("cache");
    let _ = std::fs::remove_dir_all(&work);
    let nominal = NamedPoint { name: "nominal".into(), point: crate::point::Coded::NOMINAL };
    let mut lx = crate::point::Coded::NOMINAL;
    lx.0[2] = 1.0;
    lx.0[3] = 1.0;
    let lpoint = NamedPoint { name: "l-max".into(), point: lx };
    let cached = Pool { workers: 1, run_root: work.join("runs"), cache: Cache::new(work.join("cache")), progress: false };
    // First the nominal point fills the cache, then the L point reads it.
    setup.run(&cached, std::slice::from_ref(&nominal)).map_err(|e| e.join("\n"))?;
    let (via_cache, _) = setup.run(&cached, std::slice::from_ref(&lpoint)).map_err(|e| e.join("\n"))?;
    let fresh_pool = Pool { workers: 1, run_root: work.join("runs-fresh"), cache: Cache::new(work.join("cache-fresh")), progress: false };
    let (fresh, _) = setup.run(&fresh_pool, std::slice::from_ref(&lpoint)).map_err(|e| e.join("\n"))?;
    let (a, b) = (&via_cache[0], &fresh[0]);
    let mut report = String::from("cache: inv_4 at L ratio 1.10 read through a cache that first held the nominal point, against a run with an empty cache\n");
    let mut pass = true;
    for (class, limit) in TABLE_CLASSES {
        let items: Vec<Item> = b
            .arcs
            .iter()
            .flat_map(|arc| {
                let t = result_table(b, class, &arc.pin).expect("class");
                let u = result_table(a, class, &arc.pin).expect("class");
                t.iter_points().map(move |(i, j, v)| Item::new(format!("{} {class} ({i},{j})", arc.pin), u.values[i][j], v)).collect::<Vec<_>>()
            })
            .collect();
        let v = judge(&items, limit)?;
        let _ = writeln!(report, "  {class:<16} {} worst error {:.3e} (allowed {:.3e}) at {}", if v.pass() { "PASS" } else { "MISS" }, v.worst_error, v.worst_allowed, v.worst_label);
        pass &= v.pass();
    }
    Ok(Outcome { gate: "cache".into(), pass, report })
}

/// Each Liberty entry type of the written nominal library against an
/// independent deck that measures it another way (src/check/independent.rs),
/// under the project's own tolerances (PROJECT_TOLERANCES, each with its
/// reason there).
pub fn entries_gate(paths: &Paths, kit: &Kit, jobs: usize) -> Result<Outcome, String> {
    use super::independent::{compare, edge_separation, run_independent, Verdict as V, PROJECT_TOLERANCES};
    use crate::sim::cache::Cache;
    use crate::sim::characterise::Setup;
    use crate::sim::pool::Pool;
    // The nominal library holds every entry (it is the characterised run).
    let ex: Vec<Exclusion> = Vec::new();
    let mut report = String::from("Liberty entries of the nominal library (out/lib) against independent decks (delay/transition: PWL input, gear, crossing times; energy: VGND charge and cycle energy; capacitance: AC admittance and constant-current charge; leakage: VGND current)\n");
    let mut pass = true;
    for def in cells::CELLS {
        // The Liberty first: a missing or garbled file fails before any run.
        let f = paths.lib_dir().join(format!("{}.lib", def.name));
        let (g, h) = liberty::read_library(&f).map_err(|e| e.to_string())?;
        let cell = liberty::read_cell(&g, &h, def.name).map_err(|e| e.to_string())?;
        let (setup, _, _) = Setup::from_kit(kit.clone(), &paths.root, vec![def])?;
        let pool = Pool { workers: jobs.max(1), run_root: paths.out.join("check").join("entries").join("runs"), cache: Cache::new(&paths.cache), progress: false };
        let mut indep = run_independent(&setup, def, &pool)?;
        indep.leakage.retain(|l| !leakage_left_out(&ex, def.name, &l.when));
        indep.items.retain(|i| i.quantity.ends_with("capacitance") || !table_left_out(&ex, def.name, &i.pin, &i.quantity));
        let lib_values = |pin: &str, q: &str, point: Option<(usize, usize)>| -> Option<f64> {
            match q {
                "leakage_power" => cell.leakage_power.iter().find(|l| l.when.as_deref() == Some(pin)).map(|l| l.value),
                "capacitance" => cell.pin(pin)?.capacitance,
                "rise_capacitance" => cell.pin(pin)?.rise_capacitance,
                "fall_capacitance" => cell.pin(pin)?.fall_capacitance,
                "timing_sense" => {
                    let tg = cell.pin(def.output)?.timing.iter().find(|g| g.related_pin == pin)?;
                    match tg.timing_sense.as_deref()? {
                        "negative_unate" => Some(-1.0),
                        "positive_unate" => Some(1.0),
                        _ => Some(0.0),
                    }
                }
                _ => {
                    let (i, j) = point?;
                    let t = liberty_table(&cell, def.output, q, pin).ok()?;
                    t.values.get(i)?.get(j).copied()
                }
            }
        };
        let findings = compare(&indep, lib_values, &PROJECT_TOLERANCES);
        let bad: Vec<_> = findings.iter().filter(|f| f.verdict == V::Fail).collect();
        let sep = edge_separation(&indep, &PROJECT_TOLERANCES);
        let seen = sep.iter().filter(|s| s.distinguishable).count();
        let _ = writeln!(
            report,
            "{} {}: {} of {} entries agree; rise/fall pairs separable by more than twice the tolerance at {} of {} checked points",
            if bad.is_empty() { "PASS" } else { "MISS" },
            def.name,
            findings.len() - bad.len(),
            findings.len(),
            seen,
            sep.len()
        );
        for (q, r) in &worst_by_quantity(&findings) {
            let _ = writeln!(report, "    {q:<18} worst error / tolerance {r:.3}");
        }
        for b in bad.iter().take(8) {
            let _ = writeln!(report, "    miss: {} {} {:?}: Liberty {:?} vs independent {:.4e}: {}", b.pin, b.quantity, b.point, b.liberty, b.independent, b.reason);
        }
        pass &= bad.is_empty();
    }
    Ok(Outcome { gate: "entries".into(), pass, report })
}

/// The greatest |error| / tolerance per quantity, in first-seen order; a
/// finding with no error (a missing value) counts as infinite.
pub fn worst_by_quantity(findings: &[super::independent::Finding]) -> Vec<(String, f64)> {
    let mut by_q: Vec<(String, f64)> = Vec::new();
    for f in findings {
        let r = f.error.map(|e| e.abs() / f.limit.max(f64::MIN_POSITIVE)).unwrap_or(f64::INFINITY);
        match by_q.iter_mut().find(|(q, _)| *q == f.quantity) {
            Some(s) => s.1 = s.1.max(r),
            None => by_q.push((f.quantity.clone(), r)),
        }
    }
    by_q
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn worst_by_quantity_in_both_orders() {
        use super::super::independent::{Finding, Verdict as V};
        let f = |q: &str, e: Option<f64>| Finding { pin: "A".into(), quantity: q.into(), point: None, liberty: None, independent: 1.0, error: e, limit: 1.0, verdict: V::Pass, reason: String::new() };
        let a = vec![f("cell_rise", Some(0.2)), f("cell_rise", Some(-0.7)), f("rise_power", Some(0.1))];
        let mut b = a.clone();
        b.reverse();
        for v in [a, b] {
            let w = worst_by_quantity(&v);
            let cr = w.iter().find(|(q, _)| q == "cell_rise").unwrap().1;
            assert!((cr - 0.7).abs() < 1e-12, "{w:?}");
        }
        assert!(worst_by_quantity(&[f("x", None)])[0].1.is_infinite());
    }

}
