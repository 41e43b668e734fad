//! The gates on our netlists and the simulation cache, and the entries
//! gate: each Liberty entry type against an independent deck.
use super::entry::{leakage_left_out, table_left_out, Exclusion};
use crate::cells::{self};
use crate::deck::Kit;
use crate::flow::Paths;
use crate::liberty::{self};
use std::fmt::Write;
use super::gates::*;
use super::accuracy::liberty_table;

/// One netlist the netlists gate judges: our netlist file, the kit cell it
/// is sized like, and the function its output must compute.
pub struct NetlistCase<'a> {
    pub name: &'a str,
    pub kit_name: &'a str,
    pub netlist: std::path::PathBuf,
    pub inputs: &'a [&'a str],
    pub output: &'a str,
    /// The output's level for an input vector in the order of `inputs`.
    pub function: &'a dyn Fn(&[bool]) -> bool,
}

/// What differs between one netlist and its kit cell: sizes per (type,
/// gate, W, L) with the finger count, connectivity up to internal node
/// names, and the switch-level function with VPWR high and VGND low, each
/// difference prefixed by which check found it. Empty means the cell
/// passes. A kit cell that cannot be read is an error, not a pass.
pub fn netlist_findings(n: &crate::deck::Netlist, kit_spice: &str, kit_name: &str, inputs: &[&str], output: &str, function: &dyn Fn(&[bool]) -> bool) -> Result<Vec<String>, String> {
    use crate::deck::netlist::{compare_with_kit, kit_devices, kit_netlist};
    let (ports, devs) = kit_devices(kit_spice, kit_name)?;
    let kit = kit_netlist(kit_spice, kit_name, &n.name)?;
    let mut out: Vec<String> = compare_with_kit(n, &ports, &devs).into_iter().map(|d| format!("sizes: {d}")).collect();
    out.extend(crate::deck::connectivity::compare_connectivity(n, &kit).into_iter().map(|d| format!("connectivity: {d}")));
    out.extend(crate::deck::switch::check_function(n, inputs, output, function).into_iter().map(|d| format!("function: {d}")));
    Ok(out)
}

/// The netlists gate over `cases`: every case is read and judged; the gate
/// passes only when each has no finding. A netlist that cannot be read
/// stops the gate with an error (it cannot run, which is a fail).
pub fn netlists_verdict(cases: &[NetlistCase], kit_spice: &str) -> Result<(bool, String), String> {
    let mut report = String::from("our netlists against the kit cells they are sized like: pins, W, L and finger count; connectivity up to internal node names (type, model, gate, {drain, source}, body, W, L per device); switch-level output for every input vector against the cell's function\n");
    let mut pass = true;
    for c in cases {
        let n = crate::deck::Netlist::read(&c.netlist)?;
        let d = netlist_findings(&n, kit_spice, c.kit_name, c.inputs, c.output, c.function)?;
        let what = if d.is_empty() { format!("same sizes, same connectivity up to internal node names, {} = the function in all {} input vectors", c.output, 1usize << c.inputs.len()) } else { d.join("; ") };
        let _ = writeln!(report, "{} {} vs {}: {what}", if d.is_empty() { "PASS" } else { "MISS" }, c.name, c.kit_name);
        pass &= d.is_empty();
    }
    Ok((pass, report))
}

/// Our netlists against the kit cells: sizes, connectivity and function.
pub fn netlists_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    let kit_spice = std::fs::read_to_string(&kit.cell_spice).map_err(|e| format!("cannot read {}: {e}", kit.cell_spice.display()))?;
    let functions: Vec<Box<dyn Fn(&[bool]) -> bool>> = cells::all().iter().map(|c| Box::new(move |v: &[bool]| c.eval(v)) as Box<dyn Fn(&[bool]) -> bool>).collect();
    let cases: Vec<NetlistCase> = cells::all()
        .iter()
        .zip(&functions)
        .map(|(c, f)| NetlistCase { name: c.name, kit_name: c.kit_name, netlist: c.netlist_path(&paths.root), inputs: &c.inputs, output: c.output, function: f.as_ref() })
        .collect();
    let (pass, report) = netlists_verdict(&cases, &kit_spice)?;
    Ok(Outcome { gate: "netlists".into(), pass, report })
}

/// The cache gate's points: the nominal point with one coded variable moved
/// to +1 (L from its nominal -1, the others from 0), one point per variable.
pub fn one_variable_points() -> Vec<crate::sim::characterise::NamedPoint> {
    use crate::point::{Coded, NVAR, VAR_NAMES};
    (0..NVAR)
        .map(|k| {
            let mut x = Coded::NOMINAL;
            x.0[k] = 1.0;
            crate::sim::characterise::NamedPoint { name: format!("x{} {}", k + 1, VAR_NAMES[k]), point: x }
        })
        .collect()
}

/// What a one-variable point sets, in physical units, for the report.
fn physical_change(k: usize, x: &crate::point::Coded) -> String {
    let p = x.to_physical();
    match k {
        0 => format!("dVth P {:+.0} mV", 1e3 * p.dvth_p),
        1 => format!("dVth N {:+.0} mV", 1e3 * p.dvth_n),
        2 => format!("L ratio P {:.2}", p.l_ratio_p),
        3 => format!("L ratio N {:.2}", p.l_ratio_n),
        4 => format!("W ratio P {:.2}", p.w_ratio_p),
        _ => format!("W ratio N {:.2}", p.w_ratio_n),
    }
}

/// The records of two runs that are not exactly equal: a name on one side
/// only, or a value that differs by any amount (one ulp is a difference).
/// Empty means every record is equal.
pub fn unequal_records(a: &crate::sim::Records, b: &crate::sim::Records, a_name: &str, b_name: &str) -> Vec<String> {
    let mut out = Vec::new();
    for (k, va) in a {
        match b.get(k) {
            None => out.push(format!("{k} only in the {a_name} run")),
            Some(vb) if va != vb => out.push(format!("{k}: {a_name} {va:e}, {b_name} {vb:e}")),
            Some(_) => {}
        }
    }
    for k in b.keys().filter(|k| !a.contains_key(*k)) {
        out.push(format!("{k} only in the {b_name} run"));
    }
    out
}

/// Copy a cache folder (two levels: key prefix, entry files).
fn copy_tree(from: &std::path::Path, to: &std::path::Path) -> Result<(), String> {
    std::fs::create_dir_all(to).map_err(|e| format!("cannot create {}: {e}", to.display()))?;
    for e in std::fs::read_dir(from).map_err(|e| format!("cannot read {}: {e}", from.display()))? {
        let e = e.map_err(|e| e.to_string())?;
        let (src, dst) = (e.path(), to.join(e.file_name()));
        if src.is_dir() {
            copy_tree(&src, &dst)?;
        } else {
            std::fs::copy(&src, &dst).map_err(|e| format!("cannot copy {}: {e}", src.display()))?;
        }
    }
    Ok(())
}

/// The cache returns what a fresh run gives, for a deck that differs from a
/// cached one in any one of the six variables. inv_4 at the nominal point
/// fills a seed cache; then for each variable, the point that differs from
/// the nominal point in that variable only runs through a copy of the seed
/// cache (so that cache first holds the nominal result and nothing else)
/// and again through an empty cache of its own. Every record of the two
/// runs must be equal, exactly: a cache key that left out that variable
/// would hand back the nominal records. A point whose records all equal the
/// nominal point's cannot tell, and fails as undecided.
pub fn cache_gate(paths: &Paths, kit: &Kit, jobs: usize) -> Result<Outcome, String> {
    use crate::sim::cache::Cache;
    use crate::sim::characterise::{NamedPoint, Setup};
    use crate::sim::pool::Pool;
    use crate::sim::Records;
    use std::path::{Path, PathBuf};
    let cell = cells::find("inv_4").expect("inv_4 is a cell");
    let (setup, _, _) = Setup::from_kit(kit.clone(), &paths.root, vec![cell])?;
    let work = paths.out.join("check").join("cache");
    let _ = std::fs::remove_dir_all(&work);
    let run_point = |p: &NamedPoint, cache: &Path, runs: &Path| -> Result<Records, String> {
        let pool = Pool { workers: 1, run_root: runs.to_path_buf(), cache: Cache::new(cache), progress: false };
        let (results, _) = pool.run(setup.plan(std::slice::from_ref(p)))?;
        let (label, r) = results.into_iter().next().ok_or_else(|| format!("inv_4 at {}: no job was planned", p.name))?;
        let r = r.map_err(|e| e.to_string())?;
        if r.is_empty() {
            return Err(format!("{label}: no records"));
        }
        Ok(r)
    };
    let nominal = NamedPoint { name: "nominal".into(), point: crate::point::Coded::NOMINAL };
    let seed = work.join("seed");
    let nominal_records = run_point(&nominal, &seed, &work.join("runs-seed"))?;
    let points = one_variable_points();
    // Twelve runs: each point through its copy of the seed cache, and with
    // an empty cache of its own; `jobs` at a time.
    let mut tasks: Vec<(usize, bool, PathBuf)> = Vec::new();
    for (k, _) in points.iter().enumerate() {
        let via = work.join(format!("cache-x{}", k + 1));
        copy_tree(&seed, &via)?;
        tasks.push((k, true, via));
        tasks.push((k, false, work.join(format!("empty-x{}", k + 1))));
    }
    let next = std::sync::atomic::AtomicUsize::new(0);
    let done: std::sync::Mutex<Vec<Option<Result<Records, String>>>> = std::sync::Mutex::new(vec![None; tasks.len()]);
    std::thread::scope(|sc| {
        for _ in 0..jobs.max(1).min(tasks.len()) {
            sc.spawn(|| loop {
                let t = next.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
                let Some((k, via, cache)) = tasks.get(t) else { break };
                let runs = work.join(format!("runs-x{}-{}", k + 1, if *via { "cache" } else { "empty" }));
                let r = run_point(&points[*k], cache, &runs);
                done.lock().expect("no worker panicked")[t] = Some(r);
            });
        }
    });
    let done = done.into_inner().expect("no worker panicked");
    let mut report = String::from(
        "cache: inv_4 at each point that differs from the nominal point in one variable only (coded +1), run through a cache that first held only the nominal point's result, against the same point run with an empty cache; every record must be equal (exact, no tolerance)\n",
    );
    let mut pass = true;
    for (k, p) in points.iter().enumerate() {
        let get = |via: bool| -> Result<&Records, String> {
            let t = tasks.iter().position(|(kk, v, _)| *kk == k && *v == via).expect("planned");
            done[t].as_ref().expect("every task ran").as_ref().map_err(|e| e.clone())
        };
        let (via, fresh) = (get(true)?, get(false)?);
        let what = format!("{} ({})", p.name, physical_change(k, &p.point));
        let (ok, verdict) = cache_verdict(&what, via, fresh, &nominal_records);
        pass &= ok;
        let _ = writeln!(report, "  {verdict}");
    }
    Ok(Outcome { gate: "cache".into(), pass, report })
}

/// One point of the cache gate: the run through the cache must equal the
/// fresh run exactly, and the fresh run must differ from the nominal one
/// (else the point cannot show that the cache kept them apart: undecided,
/// a miss).
pub fn cache_verdict(what: &str, via: &crate::sim::Records, fresh: &crate::sim::Records, nominal: &crate::sim::Records) -> (bool, String) {
    let d = unequal_records(via, fresh, "cached", "fresh");
    let moved = unequal_records(nominal, fresh, "nominal", "fresh").len();
    if !d.is_empty() {
        (false, format!("MISS {what}: {} of {} records differ between the run through the cache and the fresh run (first: {})", d.len(), fresh.len().max(via.len()), d[0]))
    } else if fresh.is_empty() {
        (false, format!("MISS {what}: undecided: the runs gave no records"))
    } else if moved == 0 {
        (false, format!("MISS {what}: undecided: every record equals the nominal point's, so the run cannot show whether the cache kept them apart"))
    } else {
        (true, format!("PASS {what}: {} records, all equal; {moved} of them differ from the nominal point's", fresh.len()))
    }
}

/// Each Liberty entry type of the written nominal library against an
/// independent deck that measures it another way (src/check/independent.rs)
/// on the kit's own transistor netlist of the cell, under the project's own
/// tolerances (PROJECT_TOLERANCES, each with its reason there). The Liberty
/// comes from our netlist in cells/, so a device of ours that differs from
/// the kit cell's shows as a value here.
pub fn entries_gate(paths: &Paths, kit: &Kit, jobs: usize) -> Result<Outcome, String> {
    use super::independent::{compare, edge_separation, kit_netlist_setup, run_independent, Verdict as V, PROJECT_TOLERANCES};
    use crate::sim::cache::Cache;
    use crate::sim::characterise::Setup;
    use crate::sim::pool::Pool;
    // The nominal library holds every entry (it is the characterised run).
    let ex: Vec<Exclusion> = Vec::new();
    let mut report = String::from("Liberty entries of the nominal library (out/lib, from our netlists) against independent decks on the kit's own transistor netlists (delay/transition: PWL input, gear, crossing times; energy: VGND charge and cycle energy; capacitance: AC admittance and constant-current charge; leakage: VGND current; cell_leakage_power: mean of the states; max_capacitance: greatest load driven and settled)\n");
    let mut pass = true;
    for def in cells::all() {
        // The Liberty first: a missing or garbled file fails before any run.
        let f = paths.lib_dir().join(format!("{}.lib", def.name));
        let (g, h) = liberty::read_library(&f).map_err(|e| e.to_string())?;
        let cell = liberty::read_cell(&g, &h, def.name).map_err(|e| e.to_string())?;
        let (ours, _, _) = Setup::from_kit(kit.clone(), &paths.root, vec![def])?;
        let setup = kit_netlist_setup(&ours)?;
        let pool = Pool { workers: jobs.max(1), run_root: paths.out.join("check").join("entries").join("runs"), cache: Cache::new(&paths.cache), progress: false };
        let mut indep = run_independent(&setup, def, &pool)?;
        let states = indep.leakage.len();
        indep.leakage.retain(|l| !leakage_left_out(&ex, def.name, &l.when));
        // A left-out state takes cell_leakage_power out of the Liberty too.
        let all_states = indep.leakage.len() == states;
        indep.items.retain(|i| if i.quantity == "cell_leakage_power" { all_states } else { i.quantity.ends_with("capacitance") || !table_left_out(&ex, def.name, &i.pin, &i.quantity) });
        let lib_values = |pin: &str, q: &str, point: Option<(usize, usize)>| -> Option<f64> {
            match q {
                "leakage_power" => cell.leakage_power.iter().find(|l| l.when.as_deref() == Some(pin)).map(|l| l.value),
                "cell_leakage_power" => cell.cell_leakage_power,
                "max_capacitance" => cell.pin(pin)?.max_capacitance,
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
        for s in sep.iter().filter(|s| !s.distinguishable) {
            let _ = writeln!(report, "    not separable: {} {}/{} {:?} differ by less than twice the tolerance ({:.4e} vs {:.4e}, twice the tolerance {:.4e}), so a swap of this pair is not sure to be caught", s.pin, s.rise_quantity, s.fall_quantity, s.point, s.rise, s.fall, s.needed);
        }
        for (q, r) in &worst_by_quantity(&findings) {
            let _ = writeln!(report, "    {q:<18} worst error / tolerance {r:.3}");
        }
        // Up to three misses of each pin and quantity, so that every entry
        // type that misses is named.
        let mut shown: Vec<(&str, &str, usize)> = Vec::new();
        for b in &bad {
            let n = match shown.iter_mut().find(|(p, q, _)| *p == b.pin && *q == b.quantity) {
                Some(e) => {
                    e.2 += 1;
                    e.2
                }
                None => {
                    shown.push((&b.pin, &b.quantity, 1));
                    1
                }
            };
            if n <= 3 {
                let _ = writeln!(report, "    miss: {} {} {} {:?}: Liberty {:?} vs independent {:.4e}: {}", def.name, b.pin, b.quantity, b.point, b.liberty, b.independent, b.reason);
            }
        }
        if bad.len() > shown.iter().map(|s| s.2.min(3)).sum::<usize>() {
            let _ = writeln!(report, "    ({} misses in all)", bad.len());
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

    fn kit_spice() -> String {
        let k = Kit::locate(crate::deck::kit::DEFAULT_KIT).expect("sky130A under $PDK_ROOT");
        std::fs::read_to_string(&k.cell_spice).unwrap()
    }

    fn root() -> std::path::PathBuf {
        std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn nand(v: &[bool]) -> bool {
        !v.iter().all(|b| *b)
    }

    /// Each committed netlist, and the two new ones that are not yet cells
    /// of the flow, against the kit cell it is sized like: same sizes, same
    /// connectivity up to internal node names, and the Liberty function of
    /// the kit cell at switch level.
    #[test]
    fn every_netlist_matches_its_kit_cell() {
        let kit = kit_spice();
        for c in cells::all() {
            let n = crate::deck::Netlist::read(&c.netlist_path(&root())).unwrap();
            let d = netlist_findings(&n, &kit, c.kit_name, &c.inputs, c.output, &|v| c.eval(v)).unwrap();
            assert!(d.is_empty(), "{}: {d:?}", c.name);
        }
        // Kit functions: o21ai_1 "(!A1&!A2) | (!B1)", xnor2_1 "(!A&!B) | (A&B)".
        let o21ai = |v: &[bool]| (!v[0] && !v[1]) || !v[2];
        let xnor2 = |v: &[bool]| (!v[0] && !v[1]) || (v[0] && v[1]);
        let new: [(&str, &[&str], &dyn Fn(&[bool]) -> bool, usize, usize); 2] = [("o21ai_1", &["A1", "A2", "B1"], &o21ai, 3, 3), ("xnor2_1", &["A", "B"], &xnor2, 5, 5)];
        for (name, inputs, f, nn, np) in new {
            let n = crate::deck::Netlist::read(&root().join("cells").join(format!("{name}.spice"))).unwrap();
            let kit_name = format!("sky130_fd_sc_hd__{name}");
            let d = netlist_findings(&n, &kit, &kit_name, inputs, "Y", f).unwrap();
            assert!(d.is_empty(), "{name}: {d:?}");
            let count = |k| n.devices.iter().filter(|d| d.kind == k).count();
            assert_eq!((count(crate::deck::netlist::Kind::N), count(crate::deck::netlist::Kind::P)), (nn, np), "{name}");
            assert!(n.devices.iter().all(|d| d.model == crate::deck::netlist::NFET || d.model == crate::deck::netlist::PFET), "{name}");
            // The kit cell's ports, in its order.
            assert_eq!(n.ports, crate::deck::netlist::kit_netlist(&kit, &kit_name, name).unwrap().ports);
            // The function check is not empty-handed: its inverse misses in every vector.
            assert_eq!(netlist_findings(&n, &kit, &kit_name, inputs, "Y", &|v| !f(v)).unwrap().len(), 1 << inputs.len(), "{name}");
        }
    }

    /// The case: nand2_1 with the drain of PMOS X0 on a dangling
    /// node keeps every type, gate, W and L, so the size comparison alone
    /// passes it; connectivity and the function at A=0 B=1 do not.
    #[test]
    fn dangling_drain_copy_fails_connectivity_and_function() {
        let n = crate::deck::Netlist::read(&root().join("tests/cases/nand2_1_dangling_drain.spice")).unwrap();
        let d = netlist_findings(&n, &kit_spice(), "sky130_fd_sc_hd__nand2_1", &["A", "B"], "Y", &nand).unwrap();
        assert!(!d.iter().any(|m| m.starts_with("sizes:")), "sizes alone pass it: {d:?}");
        assert!(d.iter().any(|m| m.starts_with("connectivity: device X0 ") && m.contains("drain dangle")), "{d:?}");
        let f: Vec<_> = d.iter().filter(|m| m.starts_with("function:")).collect();
        assert_eq!(f, ["function: A=0 B=1: Y is Floating, the function gives 1"], "{d:?}");
    }

    /// nand2_1 judged against an AND misses in every vector, and against a
    /// function that differs from NAND in one vector only, in that vector.
    #[test]
    fn wrong_function_fails() {
        let n = crate::deck::Netlist::read(&root().join("cells/nand2_1.spice")).unwrap();
        let kit = kit_spice();
        let d = netlist_findings(&n, &kit, "sky130_fd_sc_hd__nand2_1", &["A", "B"], "Y", &|v| v[0] && v[1]).unwrap();
        assert_eq!(d.len(), 4, "{d:?}");
        assert!(d.iter().all(|m| m.starts_with("function:")), "sizes and connectivity agree: {d:?}");
        let one_off = |v: &[bool]| if v == [true, false] { false } else { nand(v) };
        let d = netlist_findings(&n, &kit, "sky130_fd_sc_hd__nand2_1", &["A", "B"], "Y", &one_off).unwrap();
        assert_eq!(d, ["function: A=1 B=0: Y is High, the function gives 0"]);
    }

    /// Three cells, one of them the dangling-drain copy: the gate misses and
    /// names that cell only; with the real nand2_1 it passes. A netlist that
    /// is missing or garbled, or a kit cell that is not in the kit text, is
    /// an error (the gate cannot run), never a pass.
    #[test]
    fn one_bad_cell_fails_the_gate_and_a_missing_input_stops_it() {
        let kit = kit_spice();
        let case = |name: &'static str, file: &str, f: &'static dyn Fn(&[bool]) -> bool| {
            let c = cells::find(name).unwrap();
            NetlistCase { name, kit_name: c.kit_name, netlist: root().join(file), inputs: &c.inputs, output: c.output, function: f }
        };
        fn inv(v: &[bool]) -> bool {
            !v[0]
        }
        let good = [case("inv_4", "cells/inv_4.spice", &inv), case("nand2_1", "cells/nand2_1.spice", &nand), case("nand3_1", "cells/nand3_1.spice", &nand)];
        let (pass, report) = netlists_verdict(&good, &kit).unwrap();
        assert!(pass, "{report}");
        let bad = [case("inv_4", "cells/inv_4.spice", &inv), case("nand2_1", "tests/cases/nand2_1_dangling_drain.spice", &nand), case("nand3_1", "cells/nand3_1.spice", &nand)];
        let (pass, report) = netlists_verdict(&bad, &kit).unwrap();
        assert!(!pass, "{report}");
        let lines: Vec<&str> = report.lines().skip(1).collect();
        assert!(lines[0].starts_with("PASS inv_4") && lines[1].starts_with("MISS nand2_1") && lines[2].starts_with("PASS nand3_1"), "{report}");
        assert!(netlists_verdict(&[case("inv_4", "cells/no_such_cell.spice", &inv)], &kit).unwrap_err().contains("cannot read netlist"));
        let e = netlists_verdict(&good, &kit.replace(".subckt sky130_fd_sc_hd__nand3_1 ", ".subckt sky130_fd_sc_hd__nand3_x ")).unwrap_err();
        assert!(e.contains("no .subckt sky130_fd_sc_hd__nand3_1"), "{e}");
        let dir = std::env::temp_dir().join(format!("irsmith-netlists-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("inv_4.spice"), std::fs::read_to_string(root().join("cells/inv_4.spice")).unwrap().replace("w=0.65", "w=O.65")).unwrap();
        let garbled = [NetlistCase { netlist: dir.join("inv_4.spice"), ..case("inv_4", "", &inv) }];
        assert!(netlists_verdict(&garbled, &kit).is_err());
        std::fs::remove_dir_all(&dir).unwrap();
    }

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

    #[test]
    fn one_variable_points_differ_from_nominal_in_one_variable_each() {
        use crate::point::Coded;
        let pts = one_variable_points();
        assert_eq!(pts.len(), 6);
        for (k, p) in pts.iter().enumerate() {
            for v in 0..6 {
                let want = if v == k { 1.0 } else { Coded::NOMINAL.0[v] };
                assert_eq!(p.point.0[v], want, "{} variable {v}", p.name);
            }
            assert_ne!(p.point, Coded::NOMINAL);
        }
        assert_eq!(pts[2].name, "x3 LrP");
        assert_eq!(pts[4].name, "x5 WrP");
        assert_eq!(physical_change(4, &pts[4].point), "W ratio P 1.10");
        assert_eq!(physical_change(0, &pts[0].point), "dVth P +100 mV");
    }

    /// The cache gate's judge is exact: equal records pass, a value one ulp
    /// away fails (up and down), and so does a record on one side only.
    #[test]
    fn exact_record_equality_fails_on_one_ulp_and_on_a_missing_record() {
        use crate::sim::Records;
        let mut a = Records::new();
        a.insert("A.0.0.cell_rise".into(), 2.5e-11);
        a.insert("A.0.0.cell_fall".into(), 1.9e-11);
        a.insert("leak.s0".into(), 3.0e-12);
        assert!(unequal_records(&a, &a.clone(), "cached", "fresh").is_empty());
        for up in [true, false] {
            let mut b = a.clone();
            let v = b.get_mut("A.0.0.cell_fall").unwrap();
            *v = f64::from_bits(if up { v.to_bits() + 1 } else { v.to_bits() - 1 });
            let d = unequal_records(&a, &b, "cached", "fresh");
            assert_eq!(d.len(), 1, "{d:?}");
            assert!(d[0].starts_with("A.0.0.cell_fall:"), "{d:?}");
            assert_eq!(unequal_records(&b, &a, "cached", "fresh").len(), 1);
        }
        let mut b = a.clone();
        b.remove("leak.s0");
        assert_eq!(unequal_records(&a, &b, "cached", "fresh"), vec!["leak.s0 only in the cached run".to_string()]);
        assert_eq!(unequal_records(&b, &a, "cached", "fresh"), vec!["leak.s0 only in the fresh run".to_string()]);
    }

    /// The verdict of one point: equal and moved from nominal passes; a
    /// cached run that returned the nominal records misses naming the point;
    /// a point whose records equal the nominal ones is undecided, a miss.
    #[test]
    fn cache_verdict_passes_only_an_exact_and_decided_point() {
        use crate::sim::Records;
        let rec = |v: f64| -> Records { [("A.0.0.cell_rise".to_string(), v), ("leak.s0".to_string(), 1e-12)].into_iter().collect() };
        let (nominal, point) = (rec(2.5e-11), rec(2.7e-11));
        let (ok, v) = cache_verdict("x5 WrP", &point, &point.clone(), &nominal);
        assert!(ok && v.starts_with("PASS x5 WrP"), "{v}");
        let (ok, v) = cache_verdict("x5 WrP", &nominal, &point, &nominal);
        assert!(!ok && v.starts_with("MISS x5 WrP") && v.contains("1 of 2 records differ"), "{v}");
        let (ok, v) = cache_verdict("x5 WrP", &nominal, &nominal.clone(), &nominal);
        assert!(!ok && v.contains("undecided"), "{v}");
        let (ok, _) = cache_verdict("x5 WrP", &Records::new(), &Records::new(), &nominal);
        assert!(!ok, "no records is no pass");
    }

}
