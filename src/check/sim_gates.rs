//! The gates on our netlists and the simulation cache, and the entries
//! gate: each Liberty entry type against an independent deck.
use crate::cells::{self};
use crate::deck::Kit;
use crate::flow::Paths;
use crate::liberty::{self};
use std::fmt::Write;
use super::gates::*;
use crate::validate::written::liberty_table;

/// One netlist the netlists gate judges: our netlist file, the kit cell it
/// is sized like, and the function its output must compute.
pub struct NetlistCase<'a> {
    pub name: &'a str,
    pub kit_name: &'a str,
    pub netlist: std::path::PathBuf,
    /// The cell description's min_width (the kit's narrower devices drawn at it).
    pub min_width: Option<f64>,
    pub inputs: &'a [&'a str],
    pub output: &'a str,
    /// The output's level for an input vector in the order of `inputs`;
    /// None where the cell's inputs do not decide it (a closed latch).
    pub function: &'a dyn Fn(&[bool]) -> Option<bool>,
}

/// What differs between one netlist and its kit cell: sizes per (type,
/// gate, W, L) with the finger count, connectivity up to internal node
/// names, and the switch-level function with VPWR high and VGND low, each
/// difference prefixed by which check found it. Empty means the cell
/// passes. A kit cell that cannot be read is an error, not a pass.
pub fn netlist_findings(n: &crate::deck::Netlist, kit_spice: &str, kit_name: &str, min_width: Option<f64>, inputs: &[&str], output: &str, function: &dyn Fn(&[bool]) -> Option<bool>) -> Result<Vec<String>, String> {
    use crate::deck::netlist::{compare_with_kit, kit_netlist_as_drawn};
    let kit = kit_netlist_as_drawn(kit_spice, kit_name, &n.name, min_width)?;
    let mut out: Vec<String> = compare_with_kit(n, &kit.ports, &kit.devices).into_iter().map(|d| format!("sizes: {d}")).collect();
    out.extend(crate::deck::connectivity::compare_connectivity(n, &kit).into_iter().map(|d| format!("connectivity: {d}")));
    out.extend(crate::deck::switch::check_function_where(n, inputs, output, function).into_iter().map(|d| format!("function: {d}")));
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
        let d = netlist_findings(&n, kit_spice, c.kit_name, c.min_width, c.inputs, c.output, c.function)?;
        let decided = crate::cells::binary_vectors(c.inputs.len()).iter().filter(|v| (c.function)(v).is_some()).count();
        let vectors = if decided == 1usize << c.inputs.len() { format!("all {decided} input vectors") } else { format!("the {decided} input vectors that decide it (the others hold a stored state)") };
        let what = if d.is_empty() { format!("same sizes, same connectivity up to internal node names, {} = the function in {vectors}", c.output) } else { d.join("; ") };
        let _ = writeln!(report, "{} {} vs {}: {what}", if d.is_empty() { "PASS" } else { "MISS" }, c.name, c.kit_name);
        pass &= d.is_empty();
    }
    Ok((pass, report))
}

/// Our netlists against the kit cells: sizes, connectivity and function.
pub fn netlists_gate(paths: &Paths, kit: &Kit) -> Result<Outcome, String> {
    let kit_spice = std::fs::read_to_string(&kit.cell_spice).map_err(|e| format!("cannot read {}: {e}", kit.cell_spice.display()))?;
    let functions: Vec<Box<dyn Fn(&[bool]) -> Option<bool>>> = cells::all().iter().map(|c| Box::new(move |v: &[bool]| c.transparent(v)) as Box<dyn Fn(&[bool]) -> Option<bool>>).collect();
    let cases: Vec<NetlistCase> = cells::all()
        .iter()
        .zip(&functions)
        .map(|(c, f)| NetlistCase { name: c.name, kit_name: c.kit_name, netlist: c.netlist_path(&paths.root), min_width: c.min_width, inputs: &c.inputs, output: c.output, function: f.as_ref() })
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
    let run_point = |p: &NamedPoint, cache: &Path, runs: &Path| -> Result<(String, Records), String> {
        let pool = Pool { workers: 1, run_root: runs.to_path_buf(), cache: Cache::new(cache), progress: false };
        let (results, _) = pool.run(setup.plan(std::slice::from_ref(p)))?;
        let (label, r) = results.into_iter().next().ok_or_else(|| format!("inv_4 at {}: no job was planned", p.name))?;
        let r = r.map_err(|e| e.to_string())?;
        if r.is_empty() {
            return Err(format!("{label}: no records"));
        }
        Ok((label.to_string(), r))
    };
    let nominal = NamedPoint { name: "nominal".into(), point: crate::point::Coded::NOMINAL };
    let seed = work.join("seed");
    let (_, nominal_records) = run_point(&nominal, &seed, &work.join("runs-seed"))?;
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
    let done: std::sync::Mutex<Vec<Option<Result<(String, Records), String>>>> = std::sync::Mutex::new(vec![None; tasks.len()]);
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
        let get = |via: bool| -> Result<&(String, Records), String> {
            let t = tasks.iter().position(|(kk, v, _)| *kk == k && *v == via).expect("planned");
            done[t].as_ref().expect("every task ran").as_ref().map_err(|e| e.clone())
        };
        let ((deck, via), (_, fresh)) = (get(true)?, get(false)?);
        let what = format!("{} ({})", p.name, physical_change(k, &p.point));
        let (ok, verdict) = cache_verdict(&what, deck, via, fresh, &nominal_records);
        pass &= ok;
        let _ = writeln!(report, "  {verdict}");
    }
    Ok(Outcome { gate: "cache".into(), pass, report })
}

/// One point of the cache gate: the run through the cache must equal the
/// fresh run exactly, and the fresh run must differ from the nominal one
/// (else the point cannot show that the cache kept them apart: undecided,
/// a miss). The line names the variable (`what`) and the deck, and on a
/// miss the first record with a value on both sides that differs, its
/// error against the allowed error (0: equality is exact) and their ratio
/// ("infinite"); a miss only of records on one side prints no ratio.
pub fn cache_verdict(what: &str, deck: &str, via: &crate::sim::Records, fresh: &crate::sim::Records, nominal: &crate::sim::Records) -> (bool, String) {
    let d = unequal_records(via, fresh, "cached", "fresh");
    let moved = unequal_records(nominal, fresh, "nominal", "fresh").len();
    if !d.is_empty() {
        let value = via.iter().find_map(|(k, a)| fresh.get(k).filter(|b| *b != a).map(|b| (k, *a, *b)));
        let first = match value {
            Some((k, a, b)) => format!("first with a value on both sides: {k}: cached {a:e}, fresh {b:e}, error {:.3e} (allowed {:.3e}, ratio {})", (a - b).abs(), 0.0, error_ratio((a - b).abs(), 0.0)),
            None => format!("none with a value on both sides (first: {})", d[0]),
        };
        (false, format!("MISS {what}, deck {deck}: {} of {} records differ between the run through the cache and the fresh run; {first}", d.len(), fresh.len().max(via.len())))
    } else if fresh.is_empty() {
        (false, format!("MISS {what}, deck {deck}: undecided: the runs gave no records"))
    } else if moved == 0 {
        (false, format!("MISS {what}, deck {deck}: undecided: every record equals the nominal point's, so the run cannot show whether the cache kept them apart"))
    } else {
        (true, format!("PASS {what}, deck {deck}: {} records, all equal; {moved} of them differ from the nominal point's", fresh.len()))
    }
}

/// The written value of one entry in the terms of `independent::compare`'s
/// `lib_values`: `label` is an arc or holding vector ("B1 when A1&!A2"), a
/// pin (capacitances, max_capacitance on the output), a leakage state's
/// name (leakage_power) or empty (cell_leakage_power). An arc's tables
/// and timing_sense come from the output's timing and internal_power group
/// with its related_pin and `when`; a leakage state's value and a holding
/// vector's input-pin power from the one group whose written `when` holds
/// in the state or vector the gate named (written_when.rs). Anything missing is None, and so
/// is a timing_sense that is not a Liberty sense (validate::written::liberty_sense).
pub fn liberty_value(def: &cells::CellDef, cell: &liberty::Cell, label: &str, q: &str, point: Option<(usize, usize)>) -> Option<f64> {
    use crate::validate::written::{liberty_sense, timing_group};
    use crate::validate::written::input_power_table;
    let at = |t: &crate::table::Table| -> Option<f64> {
        let (i, j) = point?;
        t.values.get(i)?.get(j).copied()
    };
    match q {
        // By evaluation: the written group whose `when` holds in the
        // gate's state (written_when.rs), exactly one.
        "leakage_power" => super::written_when::leakage_group(cell, label).ok().map(|l| l.value),
        "cell_leakage_power" => cell.cell_leakage_power,
        "max_capacitance" => cell.pin(label)?.max_capacitance,
        "capacitance" => cell.pin(label)?.capacitance,
        "rise_capacitance" => cell.pin(label)?.rise_capacitance,
        "fall_capacitance" => cell.pin(label)?.fall_capacitance,
        "timing_sense" => liberty_sense(timing_group(cell, def.output, label).ok()?.timing_sense.as_deref()),
        q if input_power_table(q).is_some() => {
            let (pin, vector) = label.split_once(" when ").unwrap_or((label, ""));
            let g = super::written_when::input_power_group(cell, pin, vector).ok()?;
            at(if input_power_table(q)? == "rise_power" { g.rise_power.as_ref()? } else { g.fall_power.as_ref()? })
        }
        _ => at(liberty_table(cell, def.output, q, label).ok()?),
    }
}

/// Each Liberty entry type of the written nominal library against an
/// independent deck that measures it another way (src/check/independent.rs)
/// on the kit's own transistor netlist of the cell, under the project's own
/// tolerances (PROJECT_TOLERANCES, each with its reason there): every arc's
/// timing and internal_power group (by related_pin and `when`), every
/// holding vector's input-pin power, every pin's capacitances, the leakage
/// states and the cell attributes. The Liberty comes from our netlist in
/// cells/, so a device of ours that differs from the kit cell's shows as a
/// value here.
pub fn entries_gate(paths: &Paths, kit: &Kit, jobs: usize) -> Result<Outcome, String> {
    use super::independent::{compare, edge_separation, kit_netlist_setup, run_independent_cells, Verdict as V, PROJECT_TOLERANCES};
    use crate::sim::cache::Cache;
    use crate::sim::characterise::Setup;
    use crate::sim::pool::Pool;
    let mut report = String::from("Liberty entries of the nominal library (out/lib, from our netlists) against independent decks on the kit's own transistor netlists, every arc (sensitising side vector) of every input and every holding vector (delay/transition: PWL input, gear, crossing times; energy: VGND charge and cycle energy; input-pin power: VGND charge of each input edge with the output held; timing_sense: DC end points at the arc's side vector; capacitance: AC admittance and constant-current charge; leakage: VGND current; cell_leakage_power: mean of the states; max_capacitance: greatest load driven and settled)\n");
    // The Liberty first: a missing or garbled file fails before any run.
    let mut cases = Vec::new();
    let mut libs = Vec::new();
    for def in cells::all() {
        let f = paths.lib_dir().join(format!("{}.lib", def.name));
        let (g, h) = liberty::read_library(&f).map_err(|e| e.to_string())?;
        let cell = liberty::read_cell(&g, &h, def.name).map_err(|e| e.to_string())?;
        let (ours, _, _) = Setup::from_kit(kit.clone(), &paths.root, vec![def])?;
        cases.push((def, cell, kit_netlist_setup(&ours)?));
        libs.push((g, h));
    }
    // Every cell's decks in one pool run.
    let pool = Pool { workers: jobs.max(1), run_root: paths.out.join("check").join("entries").join("runs"), cache: Cache::new(&paths.cache), progress: false };
    let runs: Vec<(&Setup, &cells::CellDef)> = cases.iter().map(|(d, _, s)| (s, *d)).collect();
    let (values, stats) = run_independent_cells(&runs, &pool)?;
    let _ = writeln!(report, "{} independent decks ({} from the cache, {} run), wall {:.1} s", stats.jobs, stats.cached, stats.ran, stats.wall_s);
    let mut pass = true;
    // The nominal library holds every entry (it is the characterised run):
    // every independent item is compared.
    for ((def, cell, _), indep) in cases.iter().zip(&values) {
        let findings = compare(indep, |label, q, point| liberty_value(def, cell, label, q, point), &PROJECT_TOLERANCES);
        let bad: Vec<_> = findings.iter().filter(|f| f.verdict == V::Fail).collect();
        let sep = edge_separation(indep, &PROJECT_TOLERANCES);
        let seen = sep.iter().filter(|s| s.distinguishable).count();
        let _ = writeln!(
            report,
            "{} {}: {} of {} entries agree ({} arcs, {} holding vectors, {} pins); rise/fall pairs separable by more than twice the tolerance at {} of {} checked points",
            if bad.is_empty() { "PASS" } else { "MISS" },
            def.name,
            findings.len() - bad.len(),
            findings.len(),
            def.arcs().len(),
            def.holds().len(),
            def.inputs.len(),
            seen,
            sep.len()
        );
        for s in sep.iter().filter(|s| !s.distinguishable) {
            let _ = writeln!(report, "    not separable: {} {}/{} {:?} differ by less than twice the tolerance ({:.4e} vs {:.4e}, twice the tolerance {:.4e}), so a swap of this pair is not sure to be caught", s.label(), s.rise_quantity, s.fall_quantity, s.point, s.rise, s.fall, s.needed);
        }
        for (q, r) in &worst_by_quantity(&findings) {
            let _ = writeln!(report, "    {q:<18} worst error / tolerance {r:.3}");
        }
        // Up to three misses of each arc (pin, state) and quantity, so that
        // every entry type that misses is named.
        let mut shown: Vec<(String, &str, usize)> = Vec::new();
        for b in &bad {
            let label = b.label();
            let n = match shown.iter_mut().find(|(l, q, _)| *l == label && *q == b.quantity) {
                Some(e) => {
                    e.2 += 1;
                    e.2
                }
                None => {
                    shown.push((label, &b.quantity, 1));
                    1
                }
            };
            if n <= 3 {
                let _ = writeln!(report, "    {}", miss_line(def.name, b));
            }
        }
        if bad.len() > shown.iter().map(|s| s.2.min(3)).sum::<usize>() {
            let _ = writeln!(report, "    ({} misses in all)", bad.len());
        }
        pass &= bad.is_empty();
        pass &= report_whens(&mut report, def, cell, indep);
    }
    // A written input-pin group whose `when` names no holding vector is
    // looked up by none above (the `when` check names it): its values
    // against the same bench run under that `when` (written_when_power.rs).
    {
        use super::written_when_power::{when_power_section, CellCase};
        let when_cases: Vec<CellCase> = cases.iter().zip(&values).map(|((def, cell, setup), indep)| CellCase { def, cell, setup, indep }).collect();
        let (ok, section) = when_power_section(&when_cases, crate::limits::ENERGY_LIMIT, &mut super::independent::latch::pool_runner(&pool))?;
        report.push_str(&section);
        pass &= ok;
    }
    // A latch's written setup_falling against the least setup whose value is
    // still captured when the enable falls (another criterion than the
    // written one's delay degradation): the written setup must not lie
    // below it. A latch library without the group is a miss (the nominal
    // library carries its constraints).
    for ((def, _, s), (g, h)) in cases.iter().zip(&libs) {
        if def.latch.is_none() {
            continue;
        }
        use super::independent::latch::{pool_runner, setup_check, SetupVerdict};
        let findings = setup_check(s, def, g, h, &mut pool_runner(&pool))?;
        let bad: Vec<_> = findings.iter().filter(|f| f.verdict != SetupVerdict::Pass).collect();
        let _ = writeln!(report, "{} {} setup_falling: {} of {} written setups at or above the least captured setup (the latest data edge whose value is still captured when the enable falls; within the delay tolerance)", if bad.is_empty() { "PASS" } else { "MISS" }, def.name, findings.len() - bad.len(), findings.len());
        for b in &bad {
            let why = if b.verdict == SetupVerdict::NotBuilt { "no setup_falling group in the written library".to_string() } else { b.reason.clone() };
            let _ = writeln!(report, "    miss: {} setup_falling {:?} {:?}: {why}", def.name, b.edge, b.point);
        }
        pass &= bad.is_empty();
        pass &= report_mpw(&mut report, kit, s, def, g, h, &pool)?;
    }
    Ok(Outcome { gate: "entries".into(), pass, report })
}

/// A latch's written min_pulse_width against full-swing pulses of the
/// gate's own decks (independent_mpw.rs), judged with the kit cell's
/// violation_delay_degrade_pct: a line with the counts, then each slew. A
/// missing or garbled group, or a failed run, is an error (the gate could
/// not run). True when every slew passes.
fn report_mpw(report: &mut String, kit: &Kit, s: &crate::sim::characterise::Setup, def: &cells::CellDef, g: &liberty::Group, h: &liberty::Header, pool: &crate::sim::pool::Pool) -> Result<bool, String> {
    use super::independent::latch::mpw::{kit_degrade_pct, mpw_check, MPW_STEP};
    use super::independent::latch::pool_runner;
    let (kit_lib, kit_header) = liberty::read_library(&kit.liberty_tt).map_err(|e| e.to_string())?;
    let pct = kit_degrade_pct(&kit_lib, &kit_header, def)?;
    let f = mpw_check(s, def, g, h, pct, &mut pool_runner(pool))?;
    let bad = f.iter().filter(|x| !x.pass).count();
    let _ = writeln!(
        report,
        "{} {} min_pulse_width: {} of {} slews agree (a full-swing pulse of the written width takes the data on both of its edges, and one {:.0} ps narrower misses at least one; none below one full ramp, the narrowest full-swing pulse; the output within the kit's {pct} % of VDD of the new value)",
        if bad == 0 { "PASS" } else { "MISS" },
        def.name,
        f.len() - bad,
        f.len(),
        MPW_STEP * 1e12
    );
    for x in &f {
        if x.slew.is_finite() {
            let _ = writeln!(report, "    {}: {} min_pulse_width slew point {} ({:.4e} s, full ramp floor {:.4e} s), written {:.4e} s: {}", if x.pass { "pass" } else { "miss" }, def.name, x.i, x.slew, x.floor, x.written, x.reason);
        } else {
            let _ = writeln!(report, "    miss: {} min_pulse_width: {}", def.name, x.reason);
        }
    }
    Ok(bad == 0)
}

/// The written `when`s of one cell against the states its decks named
/// (written_when.rs): a line with the counts, then every miss. True when
/// none misses.
fn report_whens(report: &mut String, def: &cells::CellDef, cell: &liberty::Cell, indep: &super::independent::Independent) -> bool {
    use super::written_when::{when_findings, when_line};
    let f = when_findings(cell, &def.inputs, def.output, indep);
    let bad: Vec<_> = f.iter().filter(|f| !f.pass).collect();
    let (held, moved) = (indep.pin_seen.iter().filter(|s| !s.moves).count(), indep.pin_seen.iter().filter(|s| s.moves).count());
    let _ = writeln!(
        report,
        "{} {} when: {} of {} agree (each written leakage_power and input-pin internal_power `when` holds in a state the decks wrote and read back, and in none where the pin's toggling moved the output; each state seen is named by one written `when`; each arc's `when` holds where the decks saw its pin move the output): {} leakage states, {} holding vectors, {} arc edges seen",
        if bad.is_empty() { "PASS" } else { "MISS" },
        def.name,
        f.len() - bad.len(),
        f.len(),
        indep.leakage.len(),
        held,
        moved
    );
    for b in &bad {
        let _ = writeln!(report, "    {}", when_line(def.name, b));
    }
    bad.is_empty()
}

/// One miss of the entries gate: cell, pin and quantity (the table) first,
/// then the arc or holding vector when it has a side vector (the words a
/// planted fault's row begins with), then the grid or slew point, both
/// values, the error against the allowed error and their ratio, and why.
/// A finding with no error (a missing value) prints "error none" and
/// "ratio none": no value was judged against its limit.
pub fn miss_line(cell: &str, b: &super::independent::Finding) -> String {
    let what = match &b.when {
        Some(_) if b.quantity.starts_with("input_") => format!(", pin {}", b.label()),
        Some(_) => format!(", arc {}", b.label()),
        None => String::new(),
    };
    let at = b.at();
    let at = if at.is_empty() { at } else { format!(", {at}") };
    let lib = b.liberty.map_or("none".to_string(), |v| format!("{v:.4e}"));
    let (error, ratio) = match b.error {
        Some(e) => (format!("{:.4e}", e.abs()), error_ratio(e.abs(), b.limit)),
        None => ("none".to_string(), "none".to_string()),
    };
    format!("miss: {cell} {} {}{what}{at}: Liberty {lib} vs independent {:.4e}, error {error} (allowed {:.4e}, ratio {ratio}): {}", b.pin, b.quantity, b.independent, b.limit, b.reason)
}

/// |error| / allowed as the gates print it: three decimals; "infinite"
/// for an error against an allowed error of 0; "none" where either is not
/// a number (no value judged).
pub fn error_ratio(error: f64, allowed: f64) -> String {
    if !error.is_finite() || !allowed.is_finite() || allowed < 0.0 {
        "none".to_string()
    } else if allowed > 0.0 {
        format!("{:.3}", error / allowed)
    } else if error == 0.0 {
        format!("{:.3}", 0.0)
    } else {
        "infinite".to_string()
    }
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
pub(crate) mod tests {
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

    /// Every cell's netlist against the kit cell it is sized like: same
    /// sizes, same connectivity up to internal node names, and the cell's
    /// own function at switch level. Then o21ai_1 and xnor2_1 once more
    /// against the kit's Liberty function of the cell, written out here by
    /// hand rather than taken from the cell set's eval, with their NMOS and
    /// PMOS counts and the kit cell's port order.
    #[test]
    fn every_netlist_matches_its_kit_cell() {
        let kit = kit_spice();
        for c in cells::all() {
            let n = crate::deck::Netlist::read(&c.netlist_path(&root())).unwrap();
            let d = netlist_findings(&n, &kit, c.kit_name, c.min_width, &c.inputs, c.output, &|v| c.transparent(v)).unwrap();
            assert!(d.is_empty(), "{}: {d:?}", c.name);
        }
        // Kit functions: o21ai_1 "(!A1&!A2) | (!B1)", xnor2_1 "(!A&!B) | (A&B)".
        let o21ai = |v: &[bool]| (!v[0] && !v[1]) || !v[2];
        let xnor2 = |v: &[bool]| (!v[0] && !v[1]) || (v[0] && v[1]);
        let by_hand: [(&str, &[&str], &dyn Fn(&[bool]) -> bool, usize, usize); 2] = [("o21ai_1", &["A1", "A2", "B1"], &o21ai, 3, 3), ("xnor2_1", &["A", "B"], &xnor2, 5, 5)];
        for (name, inputs, f, nn, np) in by_hand {
            let n = crate::deck::Netlist::read(&root().join("cells").join(format!("{name}.spice"))).unwrap();
            let kit_name = format!("sky130_fd_sc_hd__{name}");
            let d = netlist_findings(&n, &kit, &kit_name, None, inputs, "Y", &|v: &[bool]| Some(f(v))).unwrap();
            assert!(d.is_empty(), "{name}: {d:?}");
            let count = |k| n.devices.iter().filter(|d| d.kind == k).count();
            assert_eq!((count(crate::deck::netlist::Kind::N), count(crate::deck::netlist::Kind::P)), (nn, np), "{name}");
            assert!(n.devices.iter().all(|d| d.model == crate::deck::netlist::NFET || d.model == crate::deck::netlist::PFET), "{name}");
            // The kit cell's ports, in its order.
            assert_eq!(n.ports, crate::deck::netlist::kit_netlist(&kit, &kit_name, name).unwrap().ports);
            // The function check is not empty-handed: its inverse misses in every vector.
            assert_eq!(netlist_findings(&n, &kit, &kit_name, None, inputs, "Y", &|v: &[bool]| Some(!f(v))).unwrap().len(), 1 << inputs.len(), "{name}");
        }
    }

    /// The case: nand2_1 with the drain of PMOS X0 on a dangling
    /// node keeps every type, gate, W and L, so the size comparison alone
    /// passes it; connectivity and the function at A=0 B=1 do not.
    #[test]
    fn dangling_drain_copy_fails_connectivity_and_function() {
        let n = crate::deck::Netlist::read(&root().join("tests/cases/nand2_1_dangling_drain.spice")).unwrap();
        let d = netlist_findings(&n, &kit_spice(), "sky130_fd_sc_hd__nand2_1", None, &["A", "B"], "Y", &|v: &[bool]| Some(nand(v))).unwrap();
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
        let d = netlist_findings(&n, &kit, "sky130_fd_sc_hd__nand2_1", None, &["A", "B"], "Y", &|v: &[bool]| Some(v[0] && v[1])).unwrap();
        assert_eq!(d.len(), 4, "{d:?}");
        assert!(d.iter().all(|m| m.starts_with("function:")), "sizes and connectivity agree: {d:?}");
        let one_off = |v: &[bool]| Some(if v == [true, false] { false } else { nand(v) });
        let d = netlist_findings(&n, &kit, "sky130_fd_sc_hd__nand2_1", None, &["A", "B"], "Y", &one_off).unwrap();
        assert_eq!(d, ["function: A=1 B=0: Y is High, the function gives 0"]);
    }

    /// Three cells, one of them the dangling-drain copy: the gate misses and
    /// names that cell only; with the real nand2_1 it passes. A netlist that
    /// is missing or garbled, or a kit cell that is not in the kit text, is
    /// an error (the gate cannot run), never a pass.
    #[test]
    fn one_bad_cell_fails_the_gate_and_a_missing_input_stops_it() {
        let kit = kit_spice();
        let case = |name: &'static str, file: &str, f: &'static dyn Fn(&[bool]) -> Option<bool>| {
            let c = cells::find(name).unwrap();
            NetlistCase { name, kit_name: c.kit_name, netlist: root().join(file), min_width: c.min_width, inputs: &c.inputs, output: c.output, function: f }
        };
        fn inv(v: &[bool]) -> Option<bool> {
            Some(!v[0])
        }
        fn nand(v: &[bool]) -> Option<bool> {
            Some(!v.iter().all(|b| *b))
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
        let f = |q: &str, e: Option<f64>| Finding { pin: "A".into(), when: None, quantity: q.into(), point: None, liberty: None, independent: 1.0, error: e, limit: 1.0, verdict: V::Pass, reason: String::new() };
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
        let deck = "cell inv_4 / arcs+leakage / point x5 WrP";
        let (ok, v) = cache_verdict("x5 WrP", deck, &point, &point.clone(), &nominal);
        assert!(ok && v.starts_with("PASS x5 WrP, deck cell inv_4 / arcs+leakage / point x5 WrP:"), "{v}");
        let (ok, v) = cache_verdict("x5 WrP", deck, &nominal, &point, &nominal);
        assert_eq!(
            (ok, v.as_str()),
            (false, "MISS x5 WrP, deck cell inv_4 / arcs+leakage / point x5 WrP: 1 of 2 records differ between the run through the cache and the fresh run; first with a value on both sides: A.0.0.cell_rise: cached 2.5e-11, fresh 2.7e-11, error 2.000e-12 (allowed 0.000e0, ratio infinite)")
        );
        // A record on one side only: a miss, but no value to print a ratio of.
        let mut short = point.clone();
        short.remove("leak.s0");
        let (ok, v) = cache_verdict("x5 WrP", deck, &short, &point, &nominal);
        assert!(!ok && v.contains("none with a value on both sides (first: leak.s0 only in the fresh run)") && !v.contains("ratio"), "{v}");
        let (ok, v) = cache_verdict("x5 WrP", deck, &nominal, &nominal.clone(), &nominal);
        assert!(!ok && v.contains("undecided"), "{v}");
        let (ok, _) = cache_verdict("x5 WrP", deck, &Records::new(), &Records::new(), &nominal);
        assert!(!ok, "no records is no pass");
    }

    /// A nominal run of `def` with a distinct value in every table of every
    /// arc and holding vector (so that a lookup of the wrong group shows),
    /// as the cell deck's result would carry it, on a 3 x 3 grid.
    pub(crate) fn distinct_result(def: &cells::CellDef) -> crate::sim::result::CellResult {
        use crate::sim::result::{ArcResult, CellResult, InputPower, Leakage, PinCap};
        use crate::table::Table;
        let (slews, loads) = (vec![0.01e-9, 0.1e-9, 1.0e-9], vec![1e-15, 10e-15, 100e-15]);
        let t = |base: f64| Table::new(slews.clone(), loads.clone(), (0..3).map(|i| (0..3).map(|j| base * (1.0 + 0.1 * i as f64 + 0.01 * j as f64)).collect()).collect());
        let col = |base: f64| Table::new(slews.clone(), vec![loads[0]], (0..3).map(|i| vec![base * (1.0 + 0.1 * i as f64)]).collect());
        let arcs = def
            .arcs()
            .iter()
            .enumerate()
            .map(|(k, a)| {
                let d = 1e-11 * (1.0 + k as f64);
                ArcResult {
                    pin: a.pin.to_string(),
                    when: a.when(),
                    sense: a.sense.liberty().to_string(),
                    cell_rise: t(d),
                    cell_fall: t(1.1 * d),
                    rise_transition: t(1.2 * d),
                    fall_transition: t(1.3 * d),
                    rise_power: t(1e-15 * (2.0 + k as f64)),
                    fall_power: t(-1e-16 * (3.0 + k as f64)),
                    rise_vpb_energy: None,
                    fall_vpb_energy: None,
                    out_after_input_rise: 1.8 * a.sense.settled_levels().0,
                    out_after_input_fall: 1.8 * a.sense.settled_levels().1,
                }
            })
            .collect();
        let input_power = def
            .holds()
            .iter()
            .enumerate()
            .map(|(k, h)| InputPower { pin: h.pin.to_string(), when: h.when(), output_high: h.out, rise_power: col(-1e-15 * (3.0 + 0.1 * k as f64)), fall_power: col(1e-15 * (4.0 + 0.1 * k as f64)) })
            .collect();
        let pin_caps = def.inputs.iter().enumerate().map(|(k, p)| PinCap { pin: p.to_string(), rise: 2e-15 + 1e-16 * k as f64, fall: 1.9e-15 + 1e-16 * k as f64 }).collect();
        let leakage = def.leakage_states().iter().enumerate().map(|(k, (_, w))| Leakage { when: w.clone(), current: 1e-12 * (1.0 + k as f64), vpb: None, devices: vec![] }).collect();
        CellResult { cell: def.name.to_string(), point: crate::point::Coded::NOMINAL, vdd: 1.8, arcs, input_power, pin_caps, leakage }
    }

    /// The Liberty writer's text of `r`, read back as a tool reads it.
    pub(crate) fn written_and_read(def: &cells::CellDef, r: &crate::sim::result::CellResult) -> liberty::Cell {
        let kit = Kit::locate(crate::deck::kit::DEFAULT_KIT).expect("sky130A under $PDK_ROOT");
        let (_, header) = liberty::read_library(&kit.liberty_tt).unwrap();
        let lib = crate::predict::liberty_out::cell_library("t", def, r, &header, None, &[]);
        let (g, h) = liberty::parse_library(&format!("{lib}"), "t").unwrap();
        liberty::read_cell(&g, &h, def.name).unwrap()
    }

    /// The gate's Liberty lookup reads each arc's own timing and
    /// internal_power group (related_pin and `when`), each holding vector's
    /// input-pin power, and each arc's timing_sense, as written: every value
    /// equals the run's, for o21ai_1 and xnor2_1 (both senses). A label
    /// whose `when` has no group gives none.
    #[test]
    fn liberty_value_reads_each_arc_and_holding_vector_by_when() {
        use super::super::independent::cell_result_value;
        for name in ["o21ai_1", "xnor2_1", "nand2_1"] {
            let def = cells::find(name).unwrap();
            let r = distinct_result(def);
            let cell = written_and_read(def, &r);
            let close = |a: f64, b: f64| (a - b).abs() <= 1e-6 * b.abs();
            for a in def.arcs() {
                let l = a.label();
                for q in ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"] {
                    for (i, j) in [(0, 0), (1, 2), (2, 1)] {
                        let (w, d) = (liberty_value(def, &cell, &l, q, Some((i, j))), cell_result_value(&r, &l, q, Some((i, j))));
                        assert!(close(w.unwrap(), d.unwrap()), "{name} {l} {q} ({i},{j}): {w:?} vs {d:?}");
                    }
                }
                let sense = if a.sense == cells::Sense::Positive { 1.0 } else { -1.0 };
                assert_eq!(liberty_value(def, &cell, &l, "timing_sense", None), Some(sense), "{name} {l}");
                assert_eq!(cell_result_value(&r, &l, "timing_sense", None), Some(sense), "{name} {l}");
            }
            for h in def.holds() {
                let l = h.label();
                for q in ["input_rise_power", "input_fall_power"] {
                    for i in 0..3 {
                        let (w, d) = (liberty_value(def, &cell, &l, q, Some((i, 0))), cell_result_value(&r, &l, q, Some((i, 0))));
                        assert!(close(w.unwrap(), d.unwrap()), "{name} {l} {q} {i}: {w:?} vs {d:?}");
                    }
                }
            }
            for p in &def.inputs {
                for q in ["capacitance", "rise_capacitance", "fall_capacitance"] {
                    assert!(close(liberty_value(def, &cell, p, q, None).unwrap(), cell_result_value(&r, p, q, None).unwrap()), "{name} {p} {q}");
                }
            }
        }
        let def = cells::find("o21ai_1").unwrap();
        let cell = written_and_read(def, &distinct_result(def));
        // No arc B1 when !A1&!A2 (it holds the output), no holding vector
        // A1 when !A2&B1 (it is an arc), no pin-level group for B1.
        assert_eq!(liberty_value(def, &cell, "B1 when !A1&!A2", "cell_rise", Some((0, 0))), None);
        assert_eq!(liberty_value(def, &cell, "B1 when !A1&!A2", "timing_sense", None), None);
        assert_eq!(liberty_value(def, &cell, "A1 when !A2&B1", "input_rise_power", Some((0, 0))), None);
        assert_eq!(liberty_value(def, &cell, "B1", "cell_rise", Some((0, 0))), None);
        assert!(liberty_value(def, &cell, "B1 when !A1&!A2", "input_rise_power", Some((0, 0))).is_some());
        assert_eq!(liberty_value(def, &cell, "B1 when !A1&!A2", "input_rise_power", Some((3, 0))), None, "past the table");
    }

    /// The independent values of `def` equal to the run `r` (as the cell
    /// deck's values are read, cell_result_value): every arc's tables at
    /// three grid points and its timing_sense, every holding vector's
    /// input-pin power at each slew, every pin's capacitances, the leakage
    /// states.
    fn independent_of(def: &cells::CellDef, r: &crate::sim::result::CellResult) -> super::super::independent::Independent {
        use super::super::independent::{cell_result_value, Independent, Item, LeakItem};
        let mut items = Vec::new();
        let mut push = |pin: &str, when: Option<String>, q: &str, point: Option<(usize, usize)>| {
            let label = crate::cells::label_with_when(pin, &when);
            let value = cell_result_value(r, &label, q, point).unwrap_or_else(|| panic!("{label} {q} {point:?}"));
            items.push(Item { pin: pin.to_string(), when, quantity: q.to_string(), point, load: None, value });
        };
        for a in def.arcs() {
            for q in ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"] {
                for p in [(0, 0), (1, 2), (2, 1)] {
                    push(a.pin, a.when(), q, Some(p));
                }
            }
            push(a.pin, a.when(), "timing_sense", None);
        }
        for h in def.holds() {
            for q in ["input_rise_power", "input_fall_power"] {
                for i in 0..3 {
                    push(h.pin, h.when(), q, Some((i, 0)));
                }
            }
        }
        for p in &def.inputs {
            for q in ["capacitance", "rise_capacitance", "fall_capacitance"] {
                push(p, None, q, None);
            }
        }
        let leakage = r.leakage.iter().map(|l| LeakItem { when: l.when.clone(), power: r.vdd * l.current, levels: vec![] }).collect();
        Independent { cell: def.name.to_string(), vdd: r.vdd, items, leakage, pin_seen: vec![] }
    }

    /// A timing group whose timing_sense is missing or is no Liberty sense
    /// ("foo") has no sense value: the entries comparison fails on that
    /// arc's timing_sense alone, for each arc of o21ai_1 and xnor2_1 (both
    /// senses), every other item of the cell passing.
    #[test]
    fn a_missing_or_garbled_timing_sense_fails_its_arc_alone() {
        use super::super::independent::{compare, Verdict as V, PROJECT_TOLERANCES};
        for name in ["o21ai_1", "xnor2_1"] {
            let def = cells::find(name).unwrap();
            let r = distinct_result(def);
            let clean = written_and_read(def, &r);
            let ind = independent_of(def, &r);
            let judge = |cell: &liberty::Cell| compare(&ind, |l, q, p| liberty_value(def, cell, l, q, p), &PROJECT_TOLERANCES);
            let all = judge(&clean);
            assert!(all.len() > 40 && all.iter().all(|f| f.verdict == V::Pass), "{name}: {:?}", all.iter().filter(|f| f.verdict != V::Pass).collect::<Vec<_>>());
            for a in def.arcs() {
                for sense in [None, Some("foo".to_string())] {
                    let mut cell = clean.clone();
                    let out = cell.pins.iter_mut().find(|p| p.name == def.output).unwrap();
                    let g = out.timing.iter_mut().find(|g| g.related_pin == a.pin && crate::validate::written::same_when(g.when.as_deref(), a.when().as_deref())).unwrap();
                    g.timing_sense = sense.clone();
                    assert_eq!(liberty_value(def, &cell, &a.label(), "timing_sense", None), None, "{name} {} {sense:?}", a.label());
                    let bad: Vec<(String, String)> = judge(&cell).into_iter().filter(|f| f.verdict == V::Fail).map(|f| (f.label(), f.quantity)).collect();
                    assert_eq!(bad, vec![(a.label(), "timing_sense".to_string())], "{name} {} {sense:?}", a.label());
                }
            }
        }
    }

    /// A miss names the cell, the pin and quantity (the words the planted
    /// fault's row looks for), the arc or holding vector, and where.
    #[test]
    fn miss_line_names_cell_arc_quantity_and_point() {
        use super::super::independent::{Finding, Verdict as V};
        let f = |pin: &str, when: Option<&str>, q: &str, point: Option<(usize, usize)>| Finding {
            pin: pin.into(),
            when: when.map(|w| w.to_string()),
            quantity: q.into(),
            point,
            liberty: Some(2e-11),
            independent: 1e-11,
            error: Some(1e-11),
            limit: 1e-13,
            verdict: V::Fail,
            reason: "past".into(),
        };
        let m = miss_line("nand2_1", &f("B", Some("A"), "cell_fall", Some((2, 6))));
        assert_eq!(m, "miss: nand2_1 B cell_fall, arc B when A, grid point (2,6): Liberty 2.0000e-11 vs independent 1.0000e-11, error 1.0000e-11 (allowed 1.0000e-13, ratio 100.000): past");
        let m = miss_line("o21ai_1", &f("A1", Some("A2&!B1"), "input_rise_power", Some((3, 0))));
        assert!(m.starts_with("miss: o21ai_1 A1 input_rise_power, pin A1 when A2&!B1, slew point 3: "), "{m}");
        let m = miss_line("inv_4", &f("A", None, "capacitance", None));
        assert!(m.starts_with("miss: inv_4 A capacitance: Liberty"), "{m}");
        let mut none = f("A", None, "cell_rise", Some((0, 0)));
        none.liberty = None;
        none.error = None;
        assert!(miss_line("inv_4", &none).contains("Liberty none vs independent 1.0000e-11, error none (allowed 1.0000e-13, ratio none)"), "{}", miss_line("inv_4", &none));
        // A negative error prints its magnitude; just past the limit and at
        // it, on each side.
        for (e, r) in [(-1.001e-13, "1.001"), (1.001e-13, "1.001"), (1e-13, "1.000"), (-0.999e-13, "0.999")] {
            let mut x = f("B", Some("A"), "cell_fall", Some((0, 0)));
            x.error = Some(e);
            let m = miss_line("nand2_1", &x);
            assert!(m.contains(&format!(", error {:.4e} (allowed 1.0000e-13, ratio {r}): ", e.abs())), "{m}");
        }
    }

    /// The ratio the gates print: three decimals, "infinite" only for an
    /// error against an allowed 0, "none" where nothing was judged.
    #[test]
    fn error_ratio_is_three_decimals_infinite_or_none() {
        assert_eq!(error_ratio(1.001, 1.0), "1.001");
        assert_eq!(error_ratio(0.999, 1.0), "0.999");
        assert_eq!(error_ratio(2e-12, 0.0), "infinite");
        assert_eq!(error_ratio(0.0, 0.0), "0.000");
        assert_eq!(error_ratio(f64::NAN, 1.0), "none");
        assert_eq!(error_ratio(1.0, f64::NAN), "none");
        assert_eq!(error_ratio(f64::INFINITY, 1.0), "none");
    }

    /// The entries gate reads every cell's Liberty before any run: a
    /// missing or garbled file stops it with an error naming the file.
    #[test]
    fn entries_gate_cannot_run_without_a_readable_liberty() {
        let kit = Kit::locate(crate::deck::kit::DEFAULT_KIT).expect("sky130A under $PDK_ROOT");
        let dir = std::env::temp_dir().join(format!("irsmith-entries-gate-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        let paths = Paths::new(&root(), &dir.join("out"), &dir.join("cache"));
        std::fs::create_dir_all(paths.lib_dir()).unwrap();
        // The gate reads the cells' files in name order: the first missing
        // one stops it, then the first garbled one, then the second missing.
        let (first, second) = (&cells::all()[0], &cells::all()[1]);
        let (f1, f2) = (format!("{}.lib", first.name), format!("{}.lib", second.name));
        let e = entries_gate(&paths, &kit, 1).err().expect("the gate cannot run");
        assert!(e.contains(&f1) && e.contains("cannot read"), "{e}");
        let r = distinct_result(first);
        let (_, header) = liberty::read_library(&kit.liberty_tt).unwrap();
        let text = format!("{}", crate::predict::liberty_out::cell_library("t", first, &r, &header, None, &[]));
        std::fs::write(paths.lib_dir().join(&f1), &text[..text.len() / 2]).unwrap();
        let e = entries_gate(&paths, &kit, 1).err().expect("the gate cannot run");
        assert!(e.contains(&f1), "{e}");
        // The first readable, the second missing: still no run.
        std::fs::write(paths.lib_dir().join(&f1), &text).unwrap();
        let e = entries_gate(&paths, &kit, 1).err().expect("the gate cannot run");
        assert!(e.contains(&f2), "{e}");
        assert!(!paths.out.join("check").join("entries").exists(), "no deck ran");
        std::fs::remove_dir_all(&dir).unwrap();
    }

}
