//! The kit gate: the nominal Liberty against the shipped tt tables.
//!
//! Two verdicts, both on every run:
//! - per cell, the median relative error over its four delay and transition
//!   tables and over its two power tables, against the specification's 25 %
//!   and 40 % ("Proof"; CI: "25% (plain)");
//! - per cell and table class (cell_rise ... fall_power), the median over
//!   that class's tables, against the same figures. A class may pass a
//!   wider bound (KIT_WIDER, one figure per class, at most twice the
//!   specification's, each with its measured reason in SPEC.md) only where
//!   this run's measurement gives the reason: the same netlists with
//!   sky130_fd_pr__pfet_01v8_hvt, the kit cells' PMOS, in place of
//!   pfet_01v8 bring that class of that cell inside the specification's
//!   figure. The hvt copies are built here at run time from cells/*.spice
//!   and characterised at the nominal point (three cells, one deck each).
//!   The figure itself must stand on the same run: it may be no more than
//!   the specification's figure plus the least shift (our median minus the
//!   hvt copy's) of that class over every cell. A class that misses
//!   otherwise fails the gate unless UNMET.md lists it by cell and class
//!   with its measured median (MISS-LISTED).
use super::compare::{median, rel_error};
use super::entry::{table_left_out, Exclusion};
use super::unmet::{parse_kit_misses, KitMiss, KIT_SECTION};
use crate::cells::{self, CellDef};
use crate::deck::netlist::{PFET, PFET_HVT};
use crate::deck::{Kit, Netlist};
use crate::flow::{read_models, write_atomic, Paths};
use crate::liberty::{self, Cell};
use crate::predict::liberty_out;
use crate::sim::cache::Cache;
use crate::sim::characterise::{NamedPoint, Setup};
use crate::sim::pool::Pool;
use crate::sim::result::CellResult;
use std::collections::BTreeMap;
use std::fmt::Write;
use super::gates::*;
use super::accuracy::{liberty_table, written_cell};

/// The specification's median bound of a table class: 40 % for the power
/// tables, 25 % for the delay and transition tables.
pub fn spec_bound(class: &str) -> f64 {
    if class.ends_with("_power") {
        KIT_POWER_MEDIAN
    } else {
        KIT_DELAY_MEDIAN
    }
}

/// The wider bound of a class from `wider`, if it has one.
pub fn wider_bound(wider: &[(&str, f64)], class: &str) -> Option<f64> {
    wider.iter().find(|(c, _)| *c == class).map(|(_, w)| *w)
}

/// The wider bounds must be what the specification allows: one figure per
/// known table class, above the specification's figure and at most twice it.
pub fn check_wider(wider: &[(&str, f64)]) -> Result<(), String> {
    for (k, (class, w)) in wider.iter().enumerate() {
        if !TABLE_CLASSES.iter().any(|(c, _)| c == class) {
            return Err(format!("wider kit bound for '{class}', which is not a table class"));
        }
        if wider[..k].iter().any(|(c, _)| c == class) {
            return Err(format!("two wider kit bounds for {class}: one figure per class"));
        }
        let b = spec_bound(class);
        if !(w.is_finite() && *w > b && *w <= 2.0 * b) {
            return Err(format!("wider kit bound {w} for {class} is not above the specification's {b} and at most twice it"));
        }
    }
    Ok(())
}

/// The least shift (our median minus the hvt copy's) of `class` over the
/// cells in `shifts` (cell, class, shift); None when no cell has the class
/// or a shift is NaN.
pub fn least_shift(shifts: &[(String, String, f64)], class: &str) -> Option<f64> {
    let v: Vec<f64> = shifts.iter().filter(|(_, c, _)| c == class).map(|(_, _, s)| *s).collect();
    if v.is_empty() || v.iter().any(|s| s.is_nan()) {
        return None;
    }
    Some(v.into_iter().fold(f64::INFINITY, f64::min))
}

/// The wider bounds that this run's measurement supports: a class's figure
/// stands when it is no more than the specification's figure plus the
/// least shift of that class over every cell measured, the part of the
/// median error that the PMOS device accounts for in each cell.
pub fn supported_wider<'a>(wider: &[(&'a str, f64)], shifts: &[(String, String, f64)]) -> Vec<(&'a str, f64)> {
    wider.iter().filter(|(c, w)| least_shift(shifts, c).is_some_and(|l| *w <= spec_bound(c) + l)).copied().collect()
}

/// Verdict on one class of one cell.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ClassVerdict {
    /// Within the specification's figure.
    Pass,
    /// Past the specification's figure, within the class's wider bound, and
    /// the hvt copy of the cell is within the specification's figure.
    PassWider,
    /// Missed, and UNMET.md lists it with this median.
    MissListed,
    Miss,
}

impl ClassVerdict {
    pub fn word(self) -> &'static str {
        match self {
            ClassVerdict::Pass => "PASS",
            ClassVerdict::PassWider => "PASS-WIDER",
            ClassVerdict::MissListed => "MISS-LISTED",
            ClassVerdict::Miss => "MISS",
        }
    }
    /// Whether the verdict lets CI pass.
    pub fn ok(self) -> bool {
        self != ClassVerdict::Miss
    }
}

/// Judge one class: `ours` and `hvt` are the medians of our netlist and of
/// its hvt copy; `listed` whether UNMET.md lists this class of this cell
/// with `ours` as its error. A NaN median is never within a bound.
pub fn class_verdict(class: &str, ours: f64, hvt: f64, wider: &[(&str, f64)], listed: bool) -> ClassVerdict {
    let b = spec_bound(class);
    if ours <= b {
        return ClassVerdict::Pass;
    }
    if let Some(w) = wider_bound(wider, class) {
        if ours <= w && hvt <= b {
            return ClassVerdict::PassWider;
        }
    }
    if listed {
        ClassVerdict::MissListed
    } else {
        ClassVerdict::Miss
    }
}

/// Whether `misses` lists `class` of `cell` with the measured median
/// `ours`, to the tenth of a percent it is written with.
pub fn is_listed(misses: &[KitMiss], cell: &str, class: &str, ours: f64) -> bool {
    misses.iter().any(|m| m.cell == cell && m.class == class && (m.median_pct - 100.0 * ours).abs() <= 0.05 + 1e-9)
}

/// One class of one cell, measured.
#[derive(Clone, Debug, PartialEq)]
pub struct ClassRow {
    pub cell: String,
    pub class: String,
    pub ours: f64,
    pub hvt: f64,
    pub verdict: ClassVerdict,
}

/// Per-class and pooled medians of one cell against the kit.
#[derive(Clone, Debug, PartialEq)]
pub struct CellMedians {
    /// (class, median) in TABLE_CLASSES order.
    pub classes: Vec<(String, f64)>,
    /// Over the delay and transition tables.
    pub delay: f64,
    /// Over the power tables.
    pub power: f64,
}

impl CellMedians {
    pub fn class(&self, class: &str) -> Option<f64> {
        self.classes.iter().find(|(c, _)| c == class).map(|(_, m)| *m)
    }
}

/// Kit agreement at the nominal point, per cell and per table class.
pub fn kit_gate(paths: &Paths, kit: &Kit, jobs: usize) -> Result<Outcome, String> {
    let unmet_path = paths.root.join("UNMET.md");
    let unmet = std::fs::read_to_string(&unmet_path).map_err(|e| format!("cannot read {}: {e}", unmet_path.display()))?;
    let listed = parse_kit_misses(&unmet)?;
    check_wider(KIT_WIDER)?;
    let models = read_models(&paths.model())?;
    let (kit_lib, kit_header) = liberty::read_library(&kit.liberty_tt).map_err(|e| e.to_string())?;
    let mut defs = Vec::new();
    for m in &models {
        defs.push(cells::find(&m.cell).ok_or_else(|| format!("unknown cell {}", m.cell))?);
    }
    let (hvt, hvt_note) = hvt_nominal(paths, kit, &defs, jobs)?;
    let mut report = String::from("kit agreement at the nominal point: predicted Liberty against the shipped sky130_fd_sc_hd tt tables\n");
    let _ = writeln!(report, "limits (the specification's, plain netlists): median error over a cell's delay and transition tables <= {:.0} %, over its power tables <= {:.0} %; the same figures per table class", 100.0 * KIT_DELAY_MEDIAN, 100.0 * KIT_POWER_MEDIAN);
    let _ = writeln!(report, "wider bounds per class (SPEC.md, each with its measured reason; applied to a class of a cell only where its hvt copy is within the specification's figure on this run): {}", if KIT_WIDER.is_empty() { "none".to_string() } else { KIT_WIDER.iter().map(|(c, w)| format!("{c} {:.0} %", 100.0 * w)).collect::<Vec<_>>().join(", ") });
    let _ = writeln!(report, "hvt copies: our netlists with {PFET_HVT} in place of {PFET}, built at run time, nominal point: {hvt_note}");
    // Every cell's medians first: a wider bound stands on the shifts of
    // every cell of its class.
    let mut measured = Vec::new();
    for (m, def) in models.iter().zip(&defs) {
        let dir = paths.out.join("check").join("kit");
        // The nominal library is the characterised run: nothing left out.
        let ex: Vec<Exclusion> = Vec::new();
        let ours = written_cell(m, &crate::point::Coded::NOMINAL, &kit_header, &paths.root, &dir, &ex)?;
        let theirs = liberty::read_cell(&kit_lib, &kit_header, def.kit_name).map_err(|e| e.to_string())?;
        let r = hvt.iter().find(|r| r.cell == m.cell).ok_or_else(|| format!("no hvt run of cell {}", m.cell))?;
        let hvt_cell = written_result(def, r, &kit_header, &dir.join("hvt"))?;
        measured.push((m.cell.clone(), kit_medians(def, &ours, &theirs, &ex)?, kit_medians(def, &hvt_cell, &theirs, &ex)?));
    }
    let mut shifts = Vec::new();
    for (cell, o, h) in &measured {
        for (class, med) in &o.classes {
            let hm = h.class(class).ok_or_else(|| format!("no hvt median for {cell} {class}"))?;
            shifts.push((cell.clone(), class.clone(), med - hm));
        }
    }
    let wider = supported_wider(KIT_WIDER, &shifts);
    for (class, w) in KIT_WIDER.iter() {
        let least = least_shift(&shifts, class);
        let stands = wider.iter().any(|(c, _)| c == class);
        let _ = writeln!(
            report,
            "wider bound {class} {:.0} %: least shift pfet_01v8 - hvt over the cells on this run {}, so the specification's {:.0} % plus it is {}: the wider bound {}",
            100.0 * w,
            least.map(|l| format!("{:.1} points", 100.0 * l)).unwrap_or_else(|| "none (no cell measured)".into()),
            100.0 * spec_bound(class),
            least.map(|l| format!("{:.1} %", 100.0 * (spec_bound(class) + l))).unwrap_or_else(|| "undecided".into()),
            if stands { "stands" } else { "does NOT stand on this run's measurement and is not applied" }
        );
    }
    let mut pooled = Vec::new();
    let mut rows = Vec::new();
    for (cell, o, h) in &measured {
        let _ = writeln!(report, "cell {cell}                     pfet_01v8   pfet_01v8_hvt   bound");
        for (class, med) in &o.classes {
            let hm = h.class(class).ok_or_else(|| format!("no hvt median for {cell} {class}"))?;
            let v = class_verdict(class, *med, hm, &wider, is_listed(&listed, cell, class, *med));
            let bound = match wider_bound(&wider, class) {
                Some(w) => format!("{:.0} % (wider {:.0} %)", 100.0 * spec_bound(class), 100.0 * w),
                None => format!("{:.0} %", 100.0 * spec_bound(class)),
            };
            let _ = writeln!(report, "  {cell} {class:<16} median {:>5.1} %   median {:>5.1} %   {bound:<20} {}", 100.0 * med, 100.0 * hm, v.word());
            rows.push(ClassRow { cell: cell.clone(), class: class.clone(), ours: *med, hvt: hm, verdict: v });
        }
        let (dp, pp) = kit_verdict(o.delay, o.power);
        let _ = writeln!(report, "cell {cell}: delay tables median {:.1} % ({}; hvt {:.1} %), power tables median {:.1} % ({}; hvt {:.1} %)", 100.0 * o.delay, if dp { "PASS" } else { "MISS" }, 100.0 * h.delay, 100.0 * o.power, if pp { "PASS" } else { "MISS" }, 100.0 * h.power);
        pooled.push((cell.clone(), o.delay, o.power));
    }
    for l in &listed {
        if !rows.iter().any(|r| r.cell == l.cell && r.class == l.class && r.verdict == ClassVerdict::MissListed) {
            match rows.iter().find(|r| r.cell == l.cell && r.class == l.class) {
                Some(r) if !r.verdict.ok() => {
                    let _ = writeln!(report, "UNMET.md ({KIT_SECTION}) lists {} {} at {:.1} %, but this run measures {:.1} %: the row is stale, so it does not excuse the miss", l.cell, l.class, l.median_pct, 100.0 * r.ours);
                }
                Some(r) => {
                    let _ = writeln!(report, "UNMET.md ({KIT_SECTION}) lists {} {}, which is {} on this run ({:.1} %): the row can go", l.cell, l.class, r.verdict.word(), 100.0 * r.ours);
                }
                None => {
                    let _ = writeln!(report, "UNMET.md ({KIT_SECTION}) lists {} {}, which this run does not compare", l.cell, l.class);
                }
            }
        }
    }
    let misses: Vec<String> = rows.iter().filter(|r| !r.verdict.ok()).map(|r| format!("{} {} {:.1} %", r.cell, r.class, 100.0 * r.ours)).collect();
    if !misses.is_empty() {
        let _ = writeln!(report, "classes that miss and are not on UNMET.md ({KIT_SECTION}, with the measured median): {}", misses.join(", "));
    }
    Ok(Outcome { gate: "kit".into(), pass: kit_pass(&pooled, &rows), report })
}

/// The gate: every cell's pooled medians within the specification's
/// figures, and no class verdict a plain MISS.
pub fn kit_pass(pooled: &[(String, f64, f64)], rows: &[ClassRow]) -> bool {
    kit_cells_pass(pooled) && !rows.is_empty() && rows.iter().all(|r| r.verdict.ok())
}

/// Characterise the hvt copies of `defs` at the nominal point. Returns the
/// results and a note of how many decks ran and how many came from the
/// cache (content-keyed by deck, models and ngspice version).
pub fn hvt_nominal(paths: &Paths, kit: &Kit, defs: &[&'static CellDef], jobs: usize) -> Result<(Vec<CellResult>, String), String> {
    let mut netlists = BTreeMap::new();
    for d in defs {
        let n = Netlist::read(&d.netlist_path(&paths.root))?;
        netlists.insert(d.name.to_string(), n.with_model(PFET, PFET_HVT)?);
    }
    let (setup, _, _) = Setup::from_kit_netlists(kit.clone(), defs.to_vec(), netlists)?;
    let pool = Pool { workers: jobs.max(1), run_root: paths.out.join("check").join("kit").join("runs"), cache: Cache::new(&paths.cache), progress: false };
    let points = vec![NamedPoint { name: "nominal-hvt".into(), point: crate::point::Coded::NOMINAL }];
    let (results, stats) = setup.run(&pool, &points).map_err(|e| format!("hvt runs failed:\n{}", e.join("\n")))?;
    Ok((results, format!("{} decks, {} run by ngspice, {} from the cache, {:.1} s", stats.jobs, stats.ran, stats.cached, stats.wall_s)))
}

/// Write a characterised result as Liberty into `dir`, read it back: the
/// hvt copies are compared through the same writer and reader as ours.
pub fn written_result(def: &CellDef, r: &CellResult, header: &liberty::Header, dir: &std::path::Path) -> Result<Cell, String> {
    let lib = liberty_out::cell_library(&format!("irsmith_hvt_{}", def.name), def, r, header, None, &[]);
    let p = dir.join(format!("{}.lib", def.name));
    write_atomic(&p, &lib.to_string())?;
    let (g, h) = liberty::read_library(&p).map_err(|e| e.to_string())?;
    liberty::read_cell(&g, &h, def.name).map_err(|e| e.to_string())
}

/// (delay median within its limit, power median within its limit); a NaN
/// median is a miss.
pub fn kit_verdict(delay_median: f64, power_median: f64) -> (bool, bool) {
    (delay_median <= KIT_DELAY_MEDIAN, power_median <= KIT_POWER_MEDIAN)
}

/// The pooled verdict over several cells: every cell within both limits.
pub fn kit_cells_pass(medians: &[(String, f64, f64)]) -> bool {
    !medians.is_empty() && medians.iter().all(|(_, d, p)| kit_verdict(*d, *p) == (true, true))
}

/// The kit's table of class `class` for our arc `label`. The kit writes
/// one timing group per related pin and sense and one internal_power group
/// per related pin, none with a `when`: a timing table is the kit's group
/// of the same pin and timing_sense, a power table its group of the same
/// pin (or of the same pin and `when`, where the kit has one). Every one of
/// our arcs of a pin is compared with it; none or several candidates is an
/// error.
pub fn kit_table<'a>(def: &CellDef, theirs: &'a Cell, class: &str, label: &str) -> Result<&'a crate::table::Table, String> {
    use super::accuracy::{same_when, split_label};
    let spec = def.arc(label).ok_or_else(|| format!("cell {}: no arc {label}", def.name))?;
    let (pin, when) = split_label(label);
    let out = theirs.pin(def.output).ok_or_else(|| format!("kit cell {}: no pin {}", theirs.name, def.output))?;
    let t = if class.ends_with("_power") {
        let with_when: Vec<_> = out.internal_power.iter().filter(|g| g.related_pin.as_deref() == Some(pin) && g.when.is_some() && same_when(g.when.as_deref(), when)).collect();
        let plain: Vec<_> = out.internal_power.iter().filter(|g| g.related_pin.as_deref() == Some(pin) && g.when.is_none()).collect();
        let g = match (with_when.as_slice(), plain.as_slice()) {
            ([g], _) => *g,
            ([], [g]) => *g,
            _ => return Err(format!("kit cell {}: {} internal_power groups of {pin} with when {when:?} and {} without, not one", theirs.name, with_when.len(), plain.len())),
        };
        if class == "rise_power" { g.rise_power.as_ref() } else { g.fall_power.as_ref() }
    } else {
        let groups: Vec<_> = out.timing.iter().filter(|g| g.related_pin == pin && g.timing_sense.as_deref() == Some(spec.sense.liberty())).collect();
        let [g] = groups.as_slice() else {
            return Err(format!("kit cell {}: {} timing groups of {pin} with timing_sense {}, not one", theirs.name, groups.len(), spec.sense.liberty()));
        };
        match class {
            "cell_rise" => g.cell_rise.as_ref(),
            "cell_fall" => g.cell_fall.as_ref(),
            "rise_transition" => g.rise_transition.as_ref(),
            "fall_transition" => g.fall_transition.as_ref(),
            _ => None,
        }
    };
    t.ok_or_else(|| format!("kit cell {}: the group for {label} has no {class} table", theirs.name))
}

/// Median relative errors of `ours` against `theirs`, per table class and
/// pooled (delay and transition tables; power tables), read by table lookup
/// in `theirs` at our grid points, over every arc of the cell (each
/// sensitising vector compared with the kit's group of its pin, kit_table).
pub fn kit_medians(def: &CellDef, ours: &Cell, theirs: &Cell, ex: &[Exclusion]) -> Result<CellMedians, String> {
    let mut delay = Vec::new();
    let mut power = Vec::new();
    let mut classes = Vec::new();
    let arcs = def.arcs();
    for (class, _) in TABLE_CLASSES {
        let mut cls = Vec::new();
        for label in arcs.iter().map(|a| a.label()).filter(|l| !table_left_out(ex, def.name, l, class)) {
            let o = liberty_table(ours, def.output, class, &label)?;
            let k = kit_table(def, theirs, class, &label)?;
            for (i, j, v) in o.iter_points() {
                let kv = k.lookup(o.index_1[i], o.index_2[j]);
                cls.push(rel_error(v, kv));
            }
        }
        let med = median(&cls).map_err(|e| format!("cell {} {class}: {e}", def.name))?;
        classes.push((class.to_string(), med));
        if class.ends_with("_power") {
            power.extend(cls);
        } else {
            delay.extend(cls);
        }
    }
    Ok(CellMedians { classes, delay: median(&delay)?, power: median(&power)? })
}


#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::accuracy::fixtures::{header, synthetic};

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

    const W: [(&str, f64); 2] = [("cell_rise", 0.40), ("fall_power", 0.70)];

    /// Each class just inside and just past the specification's figure, with
    /// no wider bound and with one whose hvt reason holds.
    #[test]
    fn class_limits_just_inside_and_just_past_the_specification() {
        for (class, b) in [("cell_rise", 0.25), ("cell_fall", 0.25), ("rise_transition", 0.25), ("fall_transition", 0.25), ("rise_power", 0.40), ("fall_power", 0.40)] {
            assert_eq!(spec_bound(class), b, "{class}");
            assert_eq!(class_verdict(class, b - 1e-4, 0.9, &[], false), ClassVerdict::Pass, "{class} just inside");
            assert_eq!(class_verdict(class, b + 1e-4, 0.0, &[], false), ClassVerdict::Miss, "{class} just past, no wider bound");
            assert_eq!(class_verdict(class, b + 1e-4, 0.0, &[], true), ClassVerdict::MissListed, "{class} just past, listed");
            // A wider bound of the same class: just past the specification's
            // figure passes only with the hvt copy inside that figure.
            let w = [(class, 1.5 * b)];
            assert_eq!(class_verdict(class, b + 1e-4, b - 1e-4, &w, false), ClassVerdict::PassWider, "{class}");
            assert_eq!(class_verdict(class, b + 1e-4, b + 1e-4, &w, false), ClassVerdict::Miss, "{class}: hvt just past, no reason");
            assert_eq!(class_verdict(class, b + 1e-4, f64::NAN, &w, false), ClassVerdict::Miss, "{class}: no hvt median, no reason");
        }
        assert_eq!(class_verdict("cell_rise", f64::NAN, 0.0, &W, false), ClassVerdict::Miss, "an undecided median is a miss");
    }

    /// Just inside and just past the wider bound, and a wider bound of
    /// another class does not count.
    #[test]
    fn class_limits_just_inside_and_just_past_the_wider_bound() {
        assert_eq!(class_verdict("cell_rise", 0.3999, 0.2, &W, false), ClassVerdict::PassWider);
        assert_eq!(class_verdict("cell_rise", 0.4001, 0.2, &W, false), ClassVerdict::Miss);
        assert_eq!(class_verdict("cell_rise", 0.4001, 0.2, &W, true), ClassVerdict::MissListed);
        assert_eq!(class_verdict("fall_power", 0.6999, 0.3999, &W, false), ClassVerdict::PassWider);
        assert_eq!(class_verdict("fall_power", 0.7001, 0.3999, &W, false), ClassVerdict::Miss);
        assert_eq!(class_verdict("fall_power", 0.6999, 0.4001, &W, false), ClassVerdict::Miss, "hvt just past the specification's 40 %");
        assert_eq!(class_verdict("cell_fall", 0.2501, 0.1, &W, false), ClassVerdict::Miss, "cell_rise's wider bound is not cell_fall's");
        assert_eq!(class_verdict("rise_power", 0.4001, 0.1, &W, false), ClassVerdict::Miss);
    }

    #[test]
    fn wider_bounds_are_at_most_twice_the_specification() {
        check_wider(&W).unwrap();
        check_wider(KIT_WIDER).unwrap();
        check_wider(&[("cell_rise", 0.50), ("rise_power", 0.80)]).unwrap();
        assert!(check_wider(&[("cell_rise", 0.5001)]).is_err(), "just past twice 25 %");
        assert!(check_wider(&[("fall_power", 0.8001)]).is_err(), "just past twice 40 %");
        assert!(check_wider(&[("cell_rise", 0.25)]).is_err(), "not wider");
        assert!(check_wider(&[("cell_rise", f64::NAN)]).is_err());
        assert!(check_wider(&[("cell_rise", 0.3), ("cell_rise", 0.4)]).is_err(), "one figure per class");
        assert!(check_wider(&[("nokit_delay", 0.3)]).is_err());
    }

    fn shifts(v: &[(&str, &str, f64)]) -> Vec<(String, String, f64)> {
        v.iter().map(|(a, b, s)| (a.to_string(), b.to_string(), *s)).collect()
    }

    /// The least shift over the cells, not the greatest, in either order;
    /// a figure stands just inside the specification's figure plus it and
    /// not just past.
    #[test]
    fn wider_bound_stands_on_the_least_shift_in_either_order() {
        let a = [("inv_4", "cell_rise", 0.286), ("nand2_1", "cell_rise", 0.087), ("nand3_1", "cell_rise", 0.200), ("inv_4", "cell_fall", -0.003)];
        let mut b = a;
        b.reverse();
        for s in [shifts(&a), shifts(&b)] {
            assert_eq!(least_shift(&s, "cell_rise"), Some(0.087));
            assert_eq!(least_shift(&s, "cell_fall"), Some(-0.003));
            assert_eq!(least_shift(&s, "rise_power"), None);
            assert_eq!(supported_wider(&[("cell_rise", 0.3369)], &s), vec![("cell_rise", 0.3369)]);
            assert!(supported_wider(&[("cell_rise", 0.3371)], &s).is_empty(), "just past 25 % + the least shift");
            assert!(supported_wider(&[("cell_fall", 0.26)], &s).is_empty(), "a class the device does not move");
            assert!(supported_wider(&[("rise_power", 0.5)], &s).is_empty(), "no measurement, no reason");
            assert_eq!(supported_wider(&[("cell_rise", 0.30), ("cell_fall", 0.26)], &s), vec![("cell_rise", 0.30)], "one class stands, the other not");
        }
        let mut n = shifts(&a);
        n[1].2 = f64::NAN;
        assert_eq!(least_shift(&n, "cell_rise"), None, "an undecided shift is no reason");
    }

    fn row(cell: &str, class: &str, ours: f64, hvt: f64, listed: bool) -> ClassRow {
        ClassRow { cell: cell.into(), class: class.into(), ours, hvt, verdict: class_verdict(class, ours, hvt, &W, listed) }
    }

    /// Three cells of six classes each pass; one class of one cell moved
    /// just past its bound fails the gate, on each side of each bound, while
    /// the pooled medians pass.
    #[test]
    fn one_class_of_one_cell_fails_the_gate_while_the_rest_pass() {
        let classes: Vec<&str> = TABLE_CLASSES.iter().map(|(c, _)| *c).collect();
        let good = || -> Vec<ClassRow> { ["a", "b", "c"].iter().flat_map(|cell| classes.iter().map(move |c| row(cell, c, 0.5 * spec_bound(c), 0.1, false))).collect() };
        let pooled: Vec<(String, f64, f64)> = ["a", "b", "c"].iter().map(|c| (c.to_string(), 0.2, 0.3)).collect();
        assert!(kit_pass(&pooled, &good()));
        assert!(!kit_pass(&pooled, &[]), "no class compared is not a pass");
        for k in 0..good().len() {
            let (cell, class) = (good()[k].cell.clone(), good()[k].class.clone());
            let b = spec_bound(&class);
            // (ours, hvt, listed, gate passes): just past the specification's
            // figure with the hvt copy past it too (no reason), just inside,
            // just past but listed.
            let mut cases = vec![(b + 1e-4, b + 1e-4, false, false), (b - 1e-4, b + 1e-4, false, true), (b + 1e-4, b + 1e-4, true, true)];
            match wider_bound(&W, &class) {
                // The wider bound, just past and just inside, with the
                // reason; just inside without it.
                Some(w) => cases.extend([(b + 1e-4, b - 1e-4, false, true), (w + 1e-4, 0.1, false, false), (w - 1e-4, 0.1, false, true), (w - 1e-4, b + 1e-4, false, false)]),
                // No wider bound: the hvt copy inside is no excuse.
                None => cases.push((b + 1e-4, 0.1, false, false)),
            }
            for (ours, hvt, listed, pass) in cases {
                let mut rows = good();
                rows[k] = row(&cell, &class, ours, hvt, listed);
                assert_eq!(kit_pass(&pooled, &rows), pass, "{cell} {class} at {ours} (hvt {hvt}, listed {listed})");
            }
        }
        // The pooled verdict still fails the gate with every class passing.
        let mut p = pooled.clone();
        p[1].1 = 0.2501;
        assert!(!kit_pass(&p, &good()));
    }

    #[test]
    fn listed_needs_the_cell_the_class_and_the_measured_median() {
        let l = vec![KitMiss { cell: "nand3_1".into(), class: "fall_power".into(), median_pct: 58.1 }];
        assert!(is_listed(&l, "nand3_1", "fall_power", 0.5814));
        assert!(is_listed(&l, "nand3_1", "fall_power", 0.5806));
        assert!(!is_listed(&l, "nand3_1", "fall_power", 0.5820), "a stale figure does not list the miss");
        assert!(!is_listed(&l, "nand3_1", "fall_power", 0.5790));
        assert!(!is_listed(&l, "nand2_1", "fall_power", 0.581));
        assert!(!is_listed(&l, "nand3_1", "rise_power", 0.581));
    }

    /// Scale every value of `class` in `r` so that its relative error
    /// against the result is `e(pin, i, j)`: kit value = ours / (1 + e).
    fn kit_copy(r: &CellResult, f: &dyn Fn(&str, &str, usize, usize) -> f64) -> CellResult {
        let mut k = r.clone();
        for a in &mut k.arcs {
            let pin = a.pin.clone();
            for (class, t) in [("cell_rise", &mut a.cell_rise), ("cell_fall", &mut a.cell_fall), ("rise_transition", &mut a.rise_transition), ("fall_transition", &mut a.fall_transition), ("rise_power", &mut a.rise_power), ("fall_power", &mut a.fall_power)] {
                for i in 0..t.values.len() {
                    for j in 0..t.values[i].len() {
                        t.values[i][j] /= 1.0 + f(class, &pin, i, j);
                    }
                }
            }
        }
        k
    }

    /// The medians are medians, not the least or the greatest error: the
    /// errors differ per class, per arc and per point, and swapping which
    /// arc carries the large ones leaves every median where it is.
    #[test]
    fn medians_are_neither_the_least_nor_the_greatest_in_either_order() {
        let def = cells::find("nand2_1").unwrap();
        let r = synthetic();
        let h = header();
        let d = std::env::temp_dir().join(format!("irsmith-kitmed-{}", std::process::id()));
        let ours = written_result(def, &r, &h, &d.join("ours")).unwrap();
        // Per class a base error on one arc; the other arc, `big`, adds 0.2
        // at every point but (0, 0), where it adds 5 (an outlier a mean
        // would follow).
        let base = |c: &str| match c {
            "cell_rise" => 0.10,
            "cell_fall" => 0.02,
            "rise_transition" => 0.05,
            "fall_transition" => 0.03,
            "rise_power" => 0.30,
            _ => 0.01,
        };
        for big in ["A", "B"] {
            let k = kit_copy(&r, &|c, pin, i, j| base(c) + if pin != big { 0.0 } else if i == 0 && j == 0 { 5.0 } else { 0.2 });
            let theirs = written_result(def, &k, &h, &d.join(format!("kit-{big}"))).unwrap();
            let m = kit_medians(def, &ours, &theirs, &[]).unwrap();
            for (class, med) in &m.classes {
                // 98 values: 49 at base, 48 at base + 0.2, one at base + 5:
                // the middle pair is base and base + 0.2.
                let want = base(class) + 0.1;
                assert!((med - want).abs() < 2e-4, "{big} {class}: median {med}, want {want} (least {}, greatest {})", base(class), base(class) + 5.0);
            }
            // Pooled delay: 392 values, sorted 0.02 x49, 0.03 x49, 0.05 x49,
            // 0.10 x49, then 0.22, 0.23, 0.25, 0.30 x48 each and 4 outliers:
            // the middle pair is 0.10 and 0.22.
            assert!((m.delay - 0.16).abs() < 2e-4, "{big}: pooled delay median {}", m.delay);
            // Pooled power: 196 values, 0.01 x49, 0.21 x48, 0.30 x49, 0.50
            // x48, 2 outliers: the middle pair is 0.30 and 0.30.
            assert!((m.power - 0.30).abs() < 2e-4, "{big}: pooled power median {}", m.power);
        }
        let _ = std::fs::remove_dir_all(&d);
    }
}
