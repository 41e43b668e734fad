//! The kit gate: the nominal Liberty against the shipped tt tables, for
//! every modelled cell (model.json), at the nominal point.
//!
//! How a table is compared: each of our tables is read at its own grid
//! points and the kit's table is looked up there (relative error per
//! point). The kit writes one timing group per related pin, timing_type
//! and timing_sense and one internal_power group per related pin, none
//! with a `when`, so each of our arcs (one per sensitising side vector) is
//! compared with the kit's group of its pin, timing_type and sense
//! (kit_table; dlxtp_1: D->Q combinational positive_unate, GATE->Q
//! rising_edge non_unate), and each holding vector's input-pin power with
//! the kit's one input-pin group of its pin (kit_input_table; dlxtp_1's D
//! at either stored state against the kit's pin D). Constraint tables
//! (setup, hold, min_pulse_width) are compared the same way, at our grid of
//! (related pin transition, constrained pin transition), per class
//! (CONSTRAINT_CLASSES). The kit gate compares no leakage.
//!
//! The verdicts, all on every run:
//! - per cell, pooled: the median over its delay and transition tables
//!   against the specification's 25 %, and over its output pin's power
//!   tables against 40 % ("Proof"; CI: "25% (plain)"). The pooled delay
//!   median may pass KIT_WIDER_POOLED_DELAY instead (SPEC.md, "A wider kit
//!   bound for the pooled delay median"), or for a latch cell
//!   KIT_WIDER_POOLED_DELAY_LATCH (the latch's arcs as a class of their
//!   own), where the cell's own hvt copy is within 25 % (below). A pooled
//!   median is never excused by UNMET.md.
//! - per cell, every output arc's timing_type and timing_sense, and a
//!   latch's `when`, against the kit cell's, and every constraint group's
//!   timing_type (arc_attribute_misses): a mismatch fails the gate, naming
//!   the arc; it is never excused by UNMET.md.
//! - per cell and constraint class the kit's cell has: judged as any class
//!   where our library writes it; where it does not, NOT-BUILT on a latch
//!   while LATCH_CONSTRAINTS_BUILT is false (reported, not failing), a MISS
//!   otherwise.
//! - per cell and class (KIT_CLASSES: the six output table classes, then
//!   the input-pin power classes input_rise_power and input_fall_power, 40 %
//!   each; a cell without a holding vector has no input-pin row, neither a
//!   pass nor a zero; then the constraint classes the kit's cell has, 25 %
//!   each): the median over that class's tables against the
//!   specification's figure. A class may pass its wider bound (KIT_WIDER,
//!   one figure per class, at most twice the specification's, each with its
//!   measured reason in SPEC.md) where the cell's own hvt copy brings that
//!   class within the specification's figure. A class that misses otherwise
//!   fails the gate unless UNMET.md ("Kit agreement per table class") lists
//!   it by cell and class with its measured median (MISS-LISTED).
//!
//! The hvt copies: our netlists with sky130_fd_pr__pfet_01v8_hvt, the kit
//! cells' PMOS, in place of pfet_01v8, built here at run time from
//! cells/*.spice and characterised at the nominal point (one deck per cell,
//! from the cache once made). Each wider bound is a fixed figure of SPEC.md,
//! derived once from the shifts (our median minus the hvt copy's) of the
//! run named there; on every run the gate re-measures each cell's own
//! reason, its hvt copy, and applies the figure to that cell where the
//! reason holds. A cell's verdicts read that cell's measurements and the
//! fixed figures only (judge_cell): adding or removing a cell leaves every
//! other cell's verdict as it was.
//!
//! The report also gives each arc's and holding vector's own median, and the
//! input-pin power convention study (convention_study: which of four
//! conventions for the energy of an input edge reproduces the kit's
//! input-pin tables); the study is reported, not judged.
use crate::validate::compare::{median, rel_error};
use crate::validate::entry::{input_power_left_out, table_left_out, Exclusion};
use super::unmet::{parse_kit_misses, KitMiss, KIT_SECTION};
use crate::cells::{self, CellDef};
use crate::deck::netlist::{PFET, PFET_HVT};
use crate::deck::{Kit, Netlist};
use crate::flow::{write_atomic, Paths};
use crate::liberty::constraint::{cell_constraints, Constraint};
use crate::liberty::{self, Cell};
use crate::predict::liberty_out;
use crate::sim::cache::Cache;
use crate::sim::characterise::{NamedPoint, Setup};
use crate::sim::pool::Pool;
use crate::sim::result::{CellResult, PINCAP_SLEW_INDEX};
use std::collections::BTreeMap;
use std::fmt::Write;
use super::gates::*;
use crate::limits::*;
use crate::validate::written::{liberty_input_power, liberty_table};
use crate::validate::written::input_power_table;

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
        if !KIT_CLASSES.contains(class) {
            return Err(format!("wider kit bound for '{class}', which is not a kit gate class"));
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

/// Verdict on one class of one cell.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ClassVerdict {
    /// Within the specification's figure.
    Pass,
    /// Past the specification's figure, within the class's wider bound, and
    /// the cell's own hvt copy is within the specification's figure.
    PassWider,
    /// Missed, and UNMET.md lists it with this median.
    MissListed,
    Miss,
    /// A constraint class the kit's latch cell has and our library does not
    /// write yet (LATCH_CONSTRAINTS_BUILT false): reported, not judged.
    NotBuilt,
}

impl ClassVerdict {
    pub fn word(self) -> &'static str {
        match self {
            ClassVerdict::Pass => "PASS",
            ClassVerdict::PassWider => "PASS-WIDER",
            ClassVerdict::MissListed => "MISS-LISTED",
            ClassVerdict::Miss => "MISS",
            ClassVerdict::NotBuilt => "NOT-BUILT",
        }
    }
    /// Whether the verdict lets CI pass (NOT-BUILT does, until
    /// LATCH_CONSTRAINTS_BUILT turns it into MISS).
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
    /// (class, median) in KIT_CLASSES order; a cell without a holding
    /// vector has no input-pin power class.
    pub classes: Vec<(String, f64)>,
    /// (class, arc or holding vector label, median over that one table):
    /// how each of our vectors of a pin compares with the kit's single
    /// group of that pin.
    pub per_arc: Vec<(String, String, f64)>,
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
    check_pooled_wider(KIT_WIDER_POOLED_DELAY)?;
    check_pooled_wider(KIT_WIDER_POOLED_DELAY_LATCH)?;
    let (kit_lib, kit_header) = liberty::read_library(&kit.liberty_tt).map_err(|e| e.to_string())?;
    // Every cell of cells/: the nominal library holds each, modelled on
    // this run or not (a CI run models its sample only).
    let defs: Vec<&'static CellDef> = cells::all().iter().collect();
    let m = measure_against_kit(paths, kit, &defs, &kit_lib, &kit_header, &paths.out.join("check").join("kit"), jobs)?;
    let (measured, hvt_note) = (&m.cells, &m.hvt_note);
    let mut report = String::from("kit agreement at the nominal point: predicted Liberty against the shipped sky130_fd_sc_hd tt tables\n");
    let _ = writeln!(report, "limits (the specification's, plain netlists): median error over a cell's delay and transition tables <= {:.0} %, over its output pin's power tables <= {:.0} %; the same figures per table class, and the power figure for the input-pin power classes {} (each holding vector against the kit's one input-pin group of its pin; not in the pooled power median)", 100.0 * KIT_DELAY_MEDIAN, 100.0 * KIT_POWER_MEDIAN, INPUT_POWER_CLASSES.join(" and "));
    report.push_str(&wider_figures_text());
    let _ = writeln!(report, "hvt copies: our netlists with {PFET_HVT} in place of {PFET}, built at run time, nominal point: {hvt_note}");
    let judged = m.judge_all(&listed)?;
    let mut pooled_verdicts = Vec::new();
    let mut rows = Vec::new();
    for (k, ((cell, o, h), v)) in measured.iter().zip(&judged).enumerate() {
        report.push_str(&cell_report(cell, o, h, m.latch[k], &m.constraints[k], v)?);
        for a in &m.attribute_misses[k] {
            let _ = writeln!(report, "  MISS {a}");
        }
        pooled_verdicts.push((cell.clone(), v.pooled_delay, v.pooled_power));
        rows.extend(v.rows.iter().cloned());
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
    // How each of our vectors of a pin compares with the kit's single
    // group of that pin (the kit writes no `when`).
    let _ = writeln!(report, "per arc and holding vector: median relative error of each of our tables against the kit's one group of its pin (timing: of its pin, timing_type and sense), pfet_01v8 netlists");
    for (cell, o, _) in measured {
        for class in KIT_CLASSES {
            let v: Vec<String> = o.per_arc.iter().filter(|(c, _, _)| c == class).map(|(_, l, m)| format!("{l} {:.1} %", 100.0 * m)).collect();
            if !v.is_empty() {
                let _ = writeln!(report, "  {cell} {class:<16} {}", v.join(", "));
            }
        }
    }
    let (study, study_read_back) = convention_study(paths, kit, &defs, &kit_lib, &kit_header, jobs)?;
    report.push_str(&study);
    let misses: Vec<String> = rows.iter().filter(|r| !r.verdict.ok()).map(|r| format!("{} {} {:.1} %", r.cell, r.class, 100.0 * r.ours)).collect();
    if !misses.is_empty() {
        let _ = writeln!(report, "classes that miss and are not on UNMET.md ({KIT_SECTION}, with the measured median): {}", misses.join(", "));
    }
    let pooled_misses: Vec<String> = measured
        .iter()
        .zip(&pooled_verdicts)
        .flat_map(|((cell, o, _), (_, dv, pp))| [(!dv.ok()).then(|| format!("{cell} delay and transition tables {:.1} %", 100.0 * o.delay)), (!pp).then(|| format!("{cell} power tables {:.1} %", 100.0 * o.power))])
        .flatten()
        .collect();
    if !pooled_misses.is_empty() {
        let _ = writeln!(report, "cells whose pooled median misses the specification's figure (a pooled median is not excused by UNMET.md): {}", pooled_misses.join(", "));
    }
    let attribute_misses: Vec<String> = m.attribute_misses.iter().flatten().cloned().collect();
    let _ = writeln!(report, "timing_type, timing_sense and (latch) `when` of every arc against the kit cell's: {}", if attribute_misses.is_empty() { "every arc matches".to_string() } else { format!("{} misses (not excused by UNMET.md): {}", attribute_misses.len(), attribute_misses.join("; ")) });
    Ok(Outcome { gate: "kit".into(), pass: kit_pass(&pooled_verdicts, &rows, &attribute_misses) && study_read_back, report })
}

/// A cell of the nominal library as written (out/lib/<cell>.lib), read
/// back; a missing or garbled file is an error naming it.
pub fn nominal_written_cell(file: &std::path::Path, def: &CellDef) -> Result<Cell, String> {
    let (g, h) = liberty::read_library(file).map_err(|e| format!("{}: {e} (run `make` to write the nominal library)", file.display()))?;
    liberty::read_cell(&g, &h, def.name).map_err(|e| format!("{}: {e}", file.display()))
}

/// What measure_against_kit finds: the kit gate and the compass both judge
/// from it.
#[derive(Clone, Debug, PartialEq)]
pub struct KitMeasurement {
    /// (cell, our medians, the hvt copy's medians), per modelled cell.
    pub cells: Vec<(String, CellMedians, CellMedians)>,
    /// How many hvt decks ran and how many came from the cache.
    pub hvt_note: String,
    /// Per cell of `cells`: whether it is a latch (its pooled delay median
    /// is judged by the latch class's wider bound).
    pub latch: Vec<bool>,
    /// Per cell of `cells`: where its written arcs differ from the kit
    /// cell's in timing_type, timing_sense or `when`
    /// (arc_attribute_misses).
    pub attribute_misses: Vec<Vec<String>>,
    /// Per cell of `cells`: the kit cell's constraint classes with our
    /// medians and the hvt copy's (constraint_medians).
    pub constraints: Vec<Vec<ConstraintMedian>>,
}

impl KitMeasurement {
    /// The pooled delay verdict of cell `k` of `cells`, by the wider figure
    /// of its class (pooled_wider) and its own hvt copy.
    pub fn pooled_delay_verdict(&self, k: usize) -> ClassVerdict {
        let (_, o, h) = &self.cells[k];
        pooled_delay_verdict_with(o.delay, h.delay, self.pooled_wider(k))
    }

    /// The wider pooled figure of cell `k`'s class of arcs: the latch's for
    /// a latch, else KIT_WIDER_POOLED_DELAY.
    pub fn pooled_wider(&self, k: usize) -> f64 {
        pooled_wider_figure(self.latch[k])
    }

    /// Every cell's verdicts (judge_cell), each from that cell's own
    /// measurements: the k-th is the same whatever the other cells are.
    pub fn judge_all(&self, listed: &[KitMiss]) -> Result<Vec<CellVerdicts>, String> {
        self.cells
            .iter()
            .enumerate()
            .map(|(k, (cell, o, h))| judge_cell(cell, o, h, self.latch[k], &self.constraints[k], listed))
            .collect()
    }
}

/// The wider pooled figure of a cell's class of arcs.
pub fn pooled_wider_figure(latch: bool) -> f64 {
    if latch {
        KIT_WIDER_POOLED_DELAY_LATCH
    } else {
        KIT_WIDER_POOLED_DELAY
    }
}

/// What the gate decides of one cell.
#[derive(Clone, Debug, PartialEq)]
pub struct CellVerdicts {
    /// Its table classes (in CellMedians::classes order), then the kit
    /// cell's constraint classes (in the order given).
    pub rows: Vec<ClassRow>,
    /// Its pooled delay and transition median's verdict.
    pub pooled_delay: ClassVerdict,
    /// Its pooled power median within 40 %.
    pub pooled_power: bool,
}

/// One cell's verdicts from its own medians (`ours`, and `hvt` of its hvt
/// copy), its constraint classes, whether it is a latch, UNMET.md's list
/// and the fixed figures of SPEC.md, and nothing else: a wider figure
/// applies where this cell's hvt copy is within the specification's
/// figure, whatever other cells the run holds.
pub fn judge_cell(cell: &str, ours: &CellMedians, hvt: &CellMedians, latch: bool, constraints: &[ConstraintMedian], listed: &[KitMiss]) -> Result<CellVerdicts, String> {
    let mut rows = Vec::new();
    for (class, med) in &ours.classes {
        let hm = hvt.class(class).ok_or_else(|| format!("no hvt median for {cell} {class}"))?;
        let verdict = class_verdict(class, *med, hm, KIT_WIDER, is_listed(listed, cell, class, *med));
        rows.push(ClassRow { cell: cell.to_string(), class: class.clone(), ours: *med, hvt: hm, verdict });
    }
    for c in constraints {
        let hm = c.hvt.unwrap_or(f64::NAN);
        let (ours, verdict) = match c.ours {
            Some(med) => (med, class_verdict(&c.class, med, hm, KIT_WIDER, is_listed(listed, cell, &c.class, med))),
            None => (f64::NAN, missing_constraint_verdict(latch, LATCH_CONSTRAINTS_BUILT)),
        };
        rows.push(ClassRow { cell: cell.to_string(), class: c.class.clone(), ours, hvt: hm, verdict });
    }
    Ok(CellVerdicts { rows, pooled_delay: pooled_delay_verdict_with(ours.delay, hvt.delay, pooled_wider_figure(latch)), pooled_power: pooled_power_ok(ours.power) })
}

/// The report's lines on the wider figures: each fixed, with where its
/// reason is, and the rule that applies it to a cell.
fn wider_figures_text() -> String {
    let mut s = String::new();
    let classes = if KIT_WIDER.is_empty() { "none".to_string() } else { KIT_WIDER.iter().map(|(c, w)| format!("{c} {:.0} % (SPEC.md, \"A wider kit bound for {c}\")", 100.0 * w)).collect::<Vec<_>>().join(", ") };
    let _ = writeln!(s, "wider bounds, fixed figures of SPEC.md, each derived once with its measured reason from the run named there: per class {classes}; a cell's pooled delay and transition median {:.0} % (\"A wider kit bound for the pooled delay median\"), a latch cell's {:.0} % (\"A wider kit bound for the latch's pooled delay median\")", 100.0 * KIT_WIDER_POOLED_DELAY, 100.0 * KIT_WIDER_POOLED_DELAY_LATCH);
    let _ = writeln!(s, "each applies to a cell where that cell's own hvt copy, re-measured on this run, is within the specification's figure of the class; a cell's verdict reads its own measurements only, so another cell added or removed leaves it as it is");
    s
}

/// One cell's lines of the report: each class with both medians, its bound
/// and verdict, then the pooled medians.
fn cell_report(cell: &str, o: &CellMedians, h: &CellMedians, latch: bool, constraints: &[ConstraintMedian], v: &CellVerdicts) -> Result<String, String> {
    let mut s = String::new();
    let _ = writeln!(s, "cell {cell}                     pfet_01v8   pfet_01v8_hvt   bound");
    let (table_rows, cons_rows) = v.rows.split_at(o.classes.len());
    for r in table_rows {
        let bound = match wider_bound(KIT_WIDER, &r.class) {
            Some(w) => format!("{:.0} % (wider {:.0} % {})", 100.0 * spec_bound(&r.class), 100.0 * w, if r.hvt <= spec_bound(&r.class) { "applies: hvt copy within" } else { "not applied: hvt copy past" }),
            None => format!("{:.0} %", 100.0 * spec_bound(&r.class)),
        };
        let _ = writeln!(s, "  {cell} {:<16} median {:>5.1} %   median {:>5.1} %   {bound:<20} {}", r.class, 100.0 * r.ours, 100.0 * r.hvt, r.verdict.word());
    }
    if !o.classes.iter().any(|(c, _)| INPUT_POWER_CLASSES.contains(&c.as_str())) {
        let _ = writeln!(s, "  {cell} {}: no holding vector (every input edge switches the output), so no input-pin power to compare: no row in these classes, neither a pass nor a zero", INPUT_POWER_CLASSES.join(", "));
    }
    // The constraint classes the kit's cell has: judged where ours has
    // them, NOT-BUILT or MISS where it has not.
    let mut cons = Vec::new();
    for (c, r) in constraints.iter().zip(cons_rows) {
        let hvt_text = c.hvt.map(|v| format!("{:>5.1} %", 100.0 * v)).unwrap_or_else(|| "    -  ".into());
        match c.ours {
            Some(med) => {
                let _ = writeln!(s, "  {cell} {:<31} median {:>5.1} %   median {hvt_text}   {:.0} %                 {}", c.class, 100.0 * med, 100.0 * spec_bound(&c.class), r.verdict.word());
                cons.push(med);
            }
            None => {
                let _ = writeln!(s, "  {cell} {:<31} the kit cell has this class, our library does not write it: {}", c.class, r.verdict.word());
            }
        }
    }
    if !cons.is_empty() {
        let _ = writeln!(s, "  {cell} constraint classes compared: {} of {}; median of their medians {:.1} % (reported, not judged: each class is judged on its own, and the pooled delay median stays over the delay and transition tables)", cons.len(), constraints.len(), 100.0 * median(&cons)?);
    }
    let _ = writeln!(s, "cell {cell}: delay tables median {:.1} % ({}; hvt {:.1} %; wider figure of its class {:.0} %), power tables median {:.1} % ({}; hvt {:.1} %)", 100.0 * o.delay, v.pooled_delay.word(), 100.0 * h.delay, 100.0 * pooled_wider_figure(latch), 100.0 * o.power, if v.pooled_power { "PASS" } else { "MISS" }, 100.0 * h.power);
    Ok(s)
}

/// Every modelled cell's medians against the kit at the nominal point, for
/// our netlist and for its hvt copy (characterised here, from the cache
/// once made), and whether the pooled delay median's wider bound stands on
/// them. The nominal library is the characterised run, so nothing is left
/// out.
#[allow(clippy::too_many_arguments)]
pub fn measure_against_kit(paths: &Paths, kit: &Kit, defs: &[&'static CellDef], kit_lib: &liberty::Group, kit_header: &liberty::Header, dir: &std::path::Path, jobs: usize) -> Result<KitMeasurement, String> {
    // Ours first: a missing or garbled nominal library fails before any
    // hvt deck runs.
    let mut ours_all = Vec::new();
    for def in defs {
        let written = paths.lib_dir().join(format!("{}.lib", def.name));
        ours_all.push((nominal_written_cell(&written, def)?, written));
    }
    let (hvt, note) = hvt_nominal(paths, kit, defs, jobs)?;
    let mut measured = Vec::new();
    let (mut attribute_misses, mut constraints) = (Vec::new(), Vec::new());
    // The constraint groups of a Liberty file written here, read back.
    let written_constraints = |p: std::path::PathBuf, cell: &str| -> Result<Vec<Constraint>, String> {
        let (g, h) = liberty::read_library(&p).map_err(|e| e.to_string())?;
        cell_constraints(&g, &h, cell).map_err(|e| e.to_string())
    };
    // Ours: the nominal library as written (out/lib/<cell>.lib), which
    // holds every cell whether or not the run modelled it.
    for (def, (ours, written)) in defs.iter().zip(ours_all) {
        let theirs = liberty::read_cell(kit_lib, kit_header, def.kit_name).map_err(|e| e.to_string())?;
        let r = hvt.iter().find(|r| r.cell == def.name).ok_or_else(|| format!("no hvt run of cell {}", def.name))?;
        let hvt_dir = dir.join("hvt");
        let hvt_cell = written_result(def, r, kit_header, &hvt_dir)?;
        let kit_c = cell_constraints(kit_lib, kit_header, def.kit_name).map_err(|e| e.to_string())?;
        // A latch's nominal library carries its constraints: the
        // characterised nominal run (results/constraints_nominal.json).
        let ours_c = written_constraints(written.clone(), def.name)?;
        let hvt_c = written_constraints(hvt_dir.join(format!("{}.lib", def.name)), def.name)?;
        attribute_misses.push(arc_attribute_misses(def, &ours, &theirs, &ours_c, &kit_c)?);
        constraints.push(constraint_medians(&ours_c, &hvt_c, &kit_c).map_err(|e| format!("cell {}: {e}", def.name))?);
        measured.push((def.name.to_string(), kit_medians(def, &ours, &theirs, &[])?, kit_medians(def, &hvt_cell, &theirs, &[])?));
    }
    let latch: Vec<bool> = defs.iter().map(|d| d.latch.is_some()).collect();
    Ok(KitMeasurement { cells: measured, hvt_note: note, latch, attribute_misses, constraints })
}

/// A pooled wider bound must be above the specification's 25 % and at most
/// twice it.
pub fn check_pooled_wider(w: f64) -> Result<(), String> {
    if w.is_finite() && w > KIT_DELAY_MEDIAN && w <= 2.0 * KIT_DELAY_MEDIAN {
        Ok(())
    } else {
        Err(format!("wider pooled kit bound {w} is not above the specification's {KIT_DELAY_MEDIAN} and at most twice it"))
    }
}

/// One cell's pooled delay verdict: within 25 % passes; past it, within
/// KIT_WIDER_POOLED_DELAY with the cell's own hvt copy within 25 % passes
/// wider; else a miss (a pooled median is never excused by UNMET.md). NaN
/// is never within a bound.
pub fn pooled_delay_verdict(ours: f64, hvt: f64) -> ClassVerdict {
    pooled_delay_verdict_with(ours, hvt, KIT_WIDER_POOLED_DELAY)
}

/// pooled_delay_verdict with the wider figure `w` of the cell's class
/// (KIT_WIDER_POOLED_DELAY, or KIT_WIDER_POOLED_DELAY_LATCH for a latch).
pub fn pooled_delay_verdict_with(ours: f64, hvt: f64, w: f64) -> ClassVerdict {
    if ours <= KIT_DELAY_MEDIAN {
        ClassVerdict::Pass
    } else if ours <= w && hvt <= KIT_DELAY_MEDIAN {
        ClassVerdict::PassWider
    } else {
        ClassVerdict::Miss
    }
}

/// The pooled verdict of the gate: at least one cell, every cell's pooled
/// delay verdict ok and its pooled power median within 40 %.
pub fn pooled_pass(v: &[(String, ClassVerdict, bool)]) -> bool {
    !v.is_empty() && v.iter().all(|(_, d, p)| d.ok() && *p)
}

/// The gate: every cell's pooled verdicts ok (pooled_pass), at least one
/// class compared, no class verdict a plain MISS, and no arc whose
/// timing_type, timing_sense or `when` differs from the kit's
/// (`attribute_misses`, arc_attribute_misses; not excused by UNMET.md).
pub fn kit_pass(pooled: &[(String, ClassVerdict, bool)], rows: &[ClassRow], attribute_misses: &[String]) -> bool {
    pooled_pass(pooled) && !rows.is_empty() && rows.iter().all(|r| r.verdict.ok()) && attribute_misses.is_empty()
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

/// Whether a cell's pooled power median (over its output pin's power
/// tables) is within the specification's 40 %; a NaN median is a miss. The
/// kit gate and the compass both judge it here.
pub fn pooled_power_ok(power_median: f64) -> bool {
    power_median <= KIT_POWER_MEDIAN
}


/// A timing group's timing_type, Liberty's default (combinational) where
/// the group writes none.
pub fn timing_type_of(g: &liberty::Timing) -> &str {
    g.timing_type.as_deref().unwrap_or("combinational")
}

/// The kit's table of class `class` for our arc `label`. The kit writes
/// one timing group per related pin, timing_type and sense and one
/// internal_power group per related pin, none with a `when`: a timing table
/// is the kit's group of the same pin, timing_type (dlxtp_1: D->Q
/// combinational, GATE->Q rising_edge) and timing_sense, a power table its
/// group of the same
/// pin (or of the same pin and `when`, where the kit has one). Every one of
/// our arcs of a pin is compared with it; none or several candidates is an
/// error.
pub fn kit_table<'a>(def: &CellDef, theirs: &'a Cell, class: &str, label: &str) -> Result<&'a crate::table::Table, String> {
    use crate::validate::written::split_label;
    let spec = def.arc(label).ok_or_else(|| format!("cell {}: no arc {label}", def.name))?;
    let (pin, when) = split_label(label);
    let out = theirs.pin(def.output).ok_or_else(|| format!("kit cell {}: no pin {}", theirs.name, def.output))?;
    let t = if class.ends_with("_power") {
        let g = group_for_when(out.internal_power.iter().filter(|g| g.related_pin.as_deref() == Some(pin)), when)
            .map_err(|(with_when, plain)| format!("kit cell {}: {with_when} internal_power groups of {pin} with when {when:?} and {plain} without, not one", theirs.name))?;
        if class == "rise_power" { g.rise_power.as_ref() } else { g.fall_power.as_ref() }
    } else {
        let tt = spec.kind.timing_type();
        let groups: Vec<_> = out.timing.iter().filter(|g| g.related_pin == pin && timing_type_of(g) == tt && g.timing_sense.as_deref() == Some(spec.sense.liberty())).collect();
        let [g] = groups.as_slice() else {
            return Err(format!("kit cell {}: {} timing groups of {pin} with timing_type {tt} and timing_sense {}, not one", theirs.name, groups.len(), spec.sense.liberty()));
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

/// The one internal_power group among `groups` for our `when`: the group
/// with the same `when` where there is exactly one, else the one group
/// without a `when` (how the kit writes its groups). Neither being one is
/// Err with the two counts (with that `when`, without any), for the caller
/// to word: several candidates, or none, leave nothing to compare.
fn group_for_when<'a>(groups: impl Iterator<Item = &'a liberty::cell::InternalPower>, when: Option<&str>) -> Result<&'a liberty::cell::InternalPower, (usize, usize)> {
    let (mut with_when, mut plain) = (Vec::new(), Vec::new());
    for g in groups {
        if g.when.is_none() {
            plain.push(g);
        } else if crate::validate::written::same_when(g.when.as_deref(), when) {
            with_when.push(g);
        }
    }
    match (with_when.as_slice(), plain.as_slice()) {
        ([g], _) | ([], [g]) => Ok(*g),
        _ => Err((with_when.len(), plain.len())),
    }
}

/// Median relative errors of `ours` against `theirs`, per table class and
/// pooled (delay and transition tables; power tables), read by table lookup
/// in `theirs` at our grid points, over every arc of the cell (each
/// sensitising vector compared with the kit's group of its pin, kit_table),
/// and per input-pin power class over every holding vector (each compared
/// with the kit's input-pin group of its pin, kit_input_table). A cell
/// without a holding vector has no input-pin power class at all: no row,
/// neither a pass nor a zero.
pub fn kit_medians(def: &CellDef, ours: &Cell, theirs: &Cell, ex: &[Exclusion]) -> Result<CellMedians, String> {
    let mut delay = Vec::new();
    let mut power = Vec::new();
    let mut classes = Vec::new();
    let mut per_arc = Vec::new();
    let arcs = def.arcs();
    for (class, _) in TABLE_CLASSES {
        let mut cls = Vec::new();
        for label in arcs.iter().map(|a| a.label()).filter(|l| !table_left_out(ex, def.name, l, class)) {
            let o = liberty_table(ours, def.output, class, &label)?;
            let k = kit_table(def, theirs, class, &label)?;
            let mut arc = Vec::new();
            for (i, j, v) in o.iter_points() {
                let kv = k.lookup(o.index_1[i], o.index_2[j]);
                arc.push(rel_error(v, kv));
            }
            per_arc.push((class.to_string(), label.clone(), median(&arc).map_err(|e| format!("cell {} {class} {label}: {e}", def.name))?));
            cls.extend(arc);
        }
        let med = median(&cls).map_err(|e| format!("cell {} {class}: {e}", def.name))?;
        classes.push((class.to_string(), med));
        if class.ends_with("_power") {
            power.extend(cls);
        } else {
            delay.extend(cls);
        }
    }
    // The input-pin power classes are judged on their own against the
    // specification's 40 %, and left out of the pooled power median: the
    // pooled figure stays the median over the output pin's power tables,
    // the same set of tables for every cell (inv_4 and xnor2_1 have no
    // holding vector), and a 1-D input-pin table would weigh 7 points
    // against a 2-D table's 49 for no reason of its own.
    let holds: Vec<String> = def.holds().iter().map(|h| h.label()).filter(|l| !input_power_left_out(ex, def.name, l)).collect();
    if !holds.is_empty() {
        for class in INPUT_POWER_CLASSES {
            let name = input_power_table(class).ok_or_else(|| format!("'{class}' is not an input-pin power class"))?;
            let mut cls = Vec::new();
            for label in &holds {
                let o = liberty_input_power(ours, name, label)?;
                let k = kit_input_table(def, theirs, class, label)?;
                let mut hold = Vec::new();
                for (i, _, v) in o.iter_points() {
                    hold.push(rel_error(v, k.lookup(o.index_1[i], 0.0)));
                }
                per_arc.push((class.to_string(), label.clone(), median(&hold).map_err(|e| format!("cell {} {class} {label}: {e}", def.name))?));
                cls.extend(hold);
            }
            classes.push((class.to_string(), median(&cls).map_err(|e| format!("cell {} {class}: {e}", def.name))?));
        }
    }
    Ok(CellMedians { classes, per_arc, delay: median(&delay)?, power: median(&power)? })
}

/// The kit gate's classes of the input-pin power tables: the rise_power and
/// fall_power of an input pin's internal_power (power_inputs_1), one class
/// each. Two classes, not one: the kit's input-pin tables have opposite
/// signs on the two edges (o21ai_1 A1: about -4.0 fJ rising, +4.0 fJ
/// falling), so one median over both would let a wrong sign or size on one
/// edge hide behind the other; and the output arcs' power is judged per
/// edge (rise_power, fall_power) too. The names are the held-out and
/// corner gates' classes of the same tables (validate::CLASSES).
pub const INPUT_POWER_CLASSES: [&str; 2] = ["input_rise_power", "input_fall_power"];

/// Every class the kit gate judges: the output pin's table classes, then
/// the input-pin power classes. A wider bound or an UNMET.md row names one
/// of these.
pub const KIT_CLASSES: [&str; 14] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_power",
    "fall_power",
    "input_rise_power",
    "input_fall_power",
    "setup_falling.rise_constraint",
    "setup_falling.fall_constraint",
    "hold_falling.rise_constraint",
    "hold_falling.fall_constraint",
    "min_pulse_width.rise_constraint",
    "min_pulse_width.fall_constraint",
];

/// The constraint classes (the last six of KIT_CLASSES): (class, Liberty
/// timing_type, table). A class is the table of one timing_type, as the
/// kit writes a latch's: setup and hold of D against GATE's fall, each with
/// a rise_constraint and a fall_constraint table, and GATE's min_pulse_width
/// (rise_constraint: the high pulse; fall_constraint: the low one, which
/// the kit's dlxtp_1 does not write). Judged against the specification's
/// 25 % (timing tables; spec_bound), each on its own: they are not in the
/// pooled delay and transition median, which stays over the same set of
/// tables for every cell.
pub const CONSTRAINT_CLASSES: [(&str, &str, &str); 6] = [
    ("setup_falling.rise_constraint", "setup_falling", "rise_constraint"),
    ("setup_falling.fall_constraint", "setup_falling", "fall_constraint"),
    ("hold_falling.rise_constraint", "hold_falling", "rise_constraint"),
    ("hold_falling.fall_constraint", "hold_falling", "fall_constraint"),
    ("min_pulse_width.rise_constraint", "min_pulse_width", "rise_constraint"),
    ("min_pulse_width.fall_constraint", "min_pulse_width", "fall_constraint"),
];

/// Whether the latch's constraint classes are characterised and written
/// (results/constraints_<set>.json, and timing groups on pin D related_pin
/// GATE and on GATE in the Liberty). While false, a constraint class the
/// kit's latch cell has and our library lacks is reported NOT-BUILT, which
/// does not fail the gate; once true, it is a MISS. A class that is built is
/// judged either way, and a constraint group of ours that the kit has not
/// is always a miss (arc_attribute_misses). Our constraint groups are read
/// from the nominal library as written (out/lib/<cell>.lib: the nominal
/// constraint run): built, so a class the kit has and ours lacks is a miss.
pub const LATCH_CONSTRAINTS_BUILT: bool = true;

/// The verdict of a constraint class the kit has and our library lacks: on
/// a latch cell NOT-BUILT until the constraints are built (`built`), a MISS
/// after; on any other cell a MISS.
pub fn missing_constraint_verdict(latch: bool, built: bool) -> ClassVerdict {
    if latch && !built {
        ClassVerdict::NotBuilt
    } else {
        ClassVerdict::Miss
    }
}

/// One constraint class of one cell, as the kit has it.
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintMedian {
    pub class: String,
    /// Our median over the class's table; None where our library lacks it.
    pub ours: Option<f64>,
    /// The hvt copy's; None where its Liberty lacks it.
    pub hvt: Option<f64>,
}

/// The table `name` (rise_constraint or fall_constraint) of a constraint
/// group; None for any other name or an absent table.
pub fn constraint_table<'a>(c: &'a Constraint, name: &str) -> Option<&'a crate::table::Table> {
    match name {
        "rise_constraint" => c.rise_constraint.as_ref(),
        "fall_constraint" => c.fall_constraint.as_ref(),
        _ => None,
    }
}

/// The constraint class of a kit group's table: (timing_type, table) looked
/// up in CONSTRAINT_CLASSES; a pair not there is an error (a class the gate
/// does not know cannot be judged).
pub fn constraint_class(timing_type: &str, table: &str) -> Result<&'static str, String> {
    CONSTRAINT_CLASSES
        .iter()
        .find(|(_, t, n)| *t == timing_type && *n == table)
        .map(|(c, _, _)| *c)
        .ok_or_else(|| format!("constraint {timing_type} {table} is not a class the kit gate knows ({})", CONSTRAINT_CLASSES.map(|(c, _, _)| c).join(", ")))
}

/// The one group among `groups` of the same pin, related_pin and
/// timing_type as `k`: Ok(None) where there is none, an error where there
/// are several.
fn same_constraint<'a>(groups: &'a [Constraint], k: &Constraint, whose: &str) -> Result<Option<&'a Constraint>, String> {
    let m: Vec<&Constraint> = groups.iter().filter(|g| g.pin == k.pin && g.related_pin == k.related_pin && g.timing_type == k.timing_type).collect();
    match m.as_slice() {
        [] => Ok(None),
        [g] => Ok(Some(*g)),
        _ => Err(format!("{whose}: {} {} groups on pin {} related_pin {}, not one", m.len(), k.timing_type, k.pin, k.related_pin)),
    }
}

/// Median relative error of our constraint table `o` against the kit's `k`,
/// read at our grid points (related pin transition, constrained pin
/// transition) by table lookup in the kit's. The two must have the same
/// axes: a two-variable table against a one-variable one is not compared
/// (an error, not a pass).
pub fn constraint_median(o: &crate::table::Table, k: &crate::table::Table) -> Result<f64, String> {
    if o.index_1.is_empty() != k.index_1.is_empty() || o.index_2.is_empty() != k.index_2.is_empty() {
        return Err(format!("our table has {} related and {} constrained transitions, the kit's {} and {}: not the same variables", o.index_1.len(), o.index_2.len(), k.index_1.len(), k.index_2.len()));
    }
    let at = |idx: &[f64], n: usize| idx.get(n).copied().unwrap_or(0.0);
    let errs: Vec<f64> = o.iter_points().map(|(i, j, v)| rel_error(v, k.lookup(at(&o.index_1, i), at(&o.index_2, j)))).collect();
    median(&errs)
}

/// Each constraint class of the kit's cell (`theirs`, in CONSTRAINT_CLASSES
/// order) with our median where our library has the class (`ours`) and the
/// hvt copy's where its has it (`hvt`). A kit table of a class the gate
/// does not know, or several groups where one is wanted, is an error.
pub fn constraint_medians(ours: &[Constraint], hvt: &[Constraint], theirs: &[Constraint]) -> Result<Vec<ConstraintMedian>, String> {
    let mut out: Vec<ConstraintMedian> = Vec::new();
    for k in theirs {
        for name in ["rise_constraint", "fall_constraint"] {
            let Some(kt) = constraint_table(k, name) else { continue };
            let class = constraint_class(&k.timing_type, name)?;
            if out.iter().any(|m| m.class == class) {
                return Err(format!("the kit has two {class} tables"));
            }
            let side = |groups: &[Constraint], whose: &str| -> Result<Option<f64>, String> {
                match same_constraint(groups, k, whose)?.and_then(|g| constraint_table(g, name)) {
                    None => Ok(None),
                    Some(t) => constraint_median(t, kt).map(Some).map_err(|e| format!("{whose} {class}: {e}")),
                }
            };
            out.push(ConstraintMedian { class: class.to_string(), ours: side(ours, "our library")?, hvt: side(hvt, "the hvt copy")? });
        }
    }
    out.sort_by_key(|m| CONSTRAINT_CLASSES.iter().position(|(c, _, _)| *c == m.class));
    Ok(out)
}

/// Where our written cell's arcs differ from the kit cell's in timing_type,
/// timing_sense or (for a latch) `when`, each naming the arc: every output
/// timing group of ours needs a kit group of its related_pin with the same
/// timing_type and then the same timing_sense, and every kit group one of
/// ours; every constraint group of ours needs a kit group of its pin,
/// related_pin and timing_type (one the kit has and we lack is judged per
/// class, constraint_medians). The `when` is compared for a latch only:
/// its arcs are written without one, as the kit's are, while a
/// combinational cell writes one group per side vector, each compared with
/// the kit's one group of its pin (kit_table); a latch's output
/// internal_power `when` is compared the same way.
pub fn arc_attribute_misses(def: &CellDef, ours: &Cell, theirs: &Cell, our_constraints: &[Constraint], kit_constraints: &[Constraint]) -> Result<Vec<String>, String> {
    use crate::cells::label_with_when;
    let latch = def.latch.is_some();
    let o = ours.pin(def.output).ok_or_else(|| format!("cell {}: no pin {}", ours.name, def.output))?;
    let k = theirs.pin(def.output).ok_or_else(|| format!("kit cell {}: no pin {}", theirs.name, def.output))?;
    let sense = |g: &liberty::Timing| g.timing_sense.clone().unwrap_or_else(|| "no timing_sense".into());
    let mut misses = Vec::new();
    for g in &o.timing {
        let arc = format!("{} arc {}", def.name, label_with_when(&g.related_pin, &g.when));
        let same_pin: Vec<&liberty::Timing> = k.timing.iter().filter(|t| t.related_pin == g.related_pin).collect();
        let same_type: Vec<&liberty::Timing> = same_pin.iter().copied().filter(|t| timing_type_of(t) == timing_type_of(g)).collect();
        let same_sense: Vec<&liberty::Timing> = same_type.iter().copied().filter(|t| t.timing_sense == g.timing_sense).collect();
        let list = |v: &[&liberty::Timing], f: &dyn Fn(&liberty::Timing) -> String| v.iter().map(|t| f(t)).collect::<Vec<_>>().join(", ");
        if same_pin.is_empty() {
            misses.push(format!("{arc}: the kit cell has no timing group of related_pin {}", g.related_pin));
        } else if same_type.is_empty() {
            misses.push(format!("{arc}: timing_type {} where the kit's groups of {} have {}", timing_type_of(g), g.related_pin, list(&same_pin, &|t| timing_type_of(t).to_string())));
        } else if same_sense.is_empty() {
            misses.push(format!("{arc}: timing_sense {} where the kit's {} groups of {} have {}", sense(g), timing_type_of(g), g.related_pin, list(&same_type, &sense)));
        } else if latch && !same_sense.iter().any(|t| crate::validate::written::same_when(t.when.as_deref(), g.when.as_deref())) {
            misses.push(format!("{arc}: when {:?} where the kit's {} {} group of {} has {}", g.when.as_deref().unwrap_or("none"), timing_type_of(g), sense(g), g.related_pin, list(&same_sense, &|t| format!("{:?}", t.when.as_deref().unwrap_or("none")))));
        }
    }
    for t in &k.timing {
        if !o.timing.iter().any(|g| g.related_pin == t.related_pin && timing_type_of(g) == timing_type_of(t) && g.timing_sense == t.timing_sense) {
            misses.push(format!("{} kit arc {} {} {}: our library has no timing group of that related_pin, timing_type and timing_sense", def.name, t.related_pin, timing_type_of(t), sense(t)));
        }
    }
    if latch {
        for g in &o.internal_power {
            let pin = g.related_pin.as_deref().unwrap_or("-");
            let kit_pin: Vec<&liberty::InternalPower> = k.internal_power.iter().filter(|p| p.related_pin == g.related_pin).collect();
            if !kit_pin.is_empty() && !kit_pin.iter().any(|p| crate::validate::written::same_when(p.when.as_deref(), g.when.as_deref())) {
                misses.push(format!("{} output internal_power of {pin}: when {:?} where the kit's has {}", def.name, g.when.as_deref().unwrap_or("none"), kit_pin.iter().map(|p| format!("{:?}", p.when.as_deref().unwrap_or("none"))).collect::<Vec<_>>().join(", ")));
            }
        }
    }
    for c in our_constraints {
        if !kit_constraints.iter().any(|t| t.pin == c.pin && t.related_pin == c.related_pin && t.timing_type == c.timing_type) {
            misses.push(format!("{} constraint on pin {} related_pin {}: timing_type {} where the kit's constraints of that pin and related_pin are {}", def.name, c.pin, c.related_pin, c.timing_type, {
                let v: Vec<&str> = kit_constraints.iter().filter(|t| t.pin == c.pin && t.related_pin == c.related_pin).map(|t| t.timing_type.as_str()).collect();
                if v.is_empty() { "none".to_string() } else { v.join(", ") }
            }));
        }
    }
    Ok(misses)
}

/// The kit's input-pin power table of class `class` for our holding vector
/// `label`. The kit writes one internal_power group per input pin, with no
/// `when`: each of our holding vectors of the pin is compared with it (or
/// with the kit's group of the same `when`, where it has one). A kit pin
/// without input-pin power, or with several candidate groups, or a group
/// without the table, is an error: nothing to compare is not a pass.
pub fn kit_input_table<'a>(def: &CellDef, theirs: &'a Cell, class: &str, label: &str) -> Result<&'a crate::table::Table, String> {
    use crate::validate::written::split_label;
    let name = input_power_table(class).ok_or_else(|| format!("'{class}' is not an input-pin power class"))?;
    if !def.holds().iter().any(|h| h.label() == label) {
        return Err(format!("cell {}: no holding vector {label}", def.name));
    }
    let (pin, when) = split_label(label);
    let p = theirs.pin(pin).ok_or_else(|| format!("kit cell {}: no pin {pin}", theirs.name))?;
    let g = group_for_when(p.internal_power.iter(), when)
        .map_err(|(with_when, plain)| format!("kit cell {}: pin {pin} has {with_when} input-pin internal_power groups with when {when:?} and {plain} without, not one", theirs.name))?;
    let t = if name == "rise_power" { g.rise_power.as_ref() } else { g.fall_power.as_ref() };
    t.ok_or_else(|| format!("kit cell {}: the input-pin internal_power of {pin} has no {name} table", theirs.name))
}

// ---- the input-pin power convention study

/// A candidate convention for the energy of one input-pin edge, from the
/// records of the hold deck over that edge (decks/hold_point.sp): the
/// charges q_vpwr, q_vpb and q_in are ngspice's integrals of i(vvpwr),
/// i(vvpb) and of the input source's current over the edge, negative while
/// a source delivers charge.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Convention {
    /// (a) VDD times the charge VPWR and VPB deliver: what is written.
    SupplyBoth,
    /// (b) VDD times the charge VPWR alone delivers.
    VpwrOnly,
    /// (c) (a) plus the input driver's energy less the pin's 1/2 C V^2. The
    /// hold deck records the input source's charge, not its energy, so the
    /// driver is taken as one fed from VDD: on the rising edge it draws VDD
    /// times the charge the pin takes, of which 1/2 C V^2 (C the pin's
    /// charge over VDD) is the input net's switching energy; on the falling
    /// edge it draws nothing and the pin's 1/2 C V^2 is again the net's.
    /// Both edges come to (a) - VDD q_in / 2.
    SupplyAndDriver,
    /// (d) (a) with the pin's 1/2 C V^2 the other way round, (a) + VDD q_in
    /// / 2: taken from no reference, the mirror of (c), to show which edge
    /// the pin's own share belongs to.
    SupplyLessDriver,
}

pub const CONVENTIONS: [Convention; 4] = [Convention::SupplyBoth, Convention::VpwrOnly, Convention::SupplyAndDriver, Convention::SupplyLessDriver];

impl Convention {
    pub fn name(self) -> &'static str {
        match self {
            Convention::SupplyBoth => "(a) VDD x charge of VPWR+VPB",
            Convention::VpwrOnly => "(b) VDD x charge of VPWR only",
            Convention::SupplyAndDriver => "(c) (a) + driver energy - pin CV^2/2",
            Convention::SupplyLessDriver => "(d) (a) - driver energy + pin CV^2/2",
        }
    }

    /// The energy of one edge (J).
    pub fn energy(self, vdd: f64, q_vpwr: f64, q_vpb: f64, q_in: f64) -> f64 {
        let both = -(q_vpwr + q_vpb) * vdd;
        match self {
            Convention::SupplyBoth => both,
            Convention::VpwrOnly => -q_vpwr * vdd,
            Convention::SupplyAndDriver => both - 0.5 * q_in * vdd,
            Convention::SupplyLessDriver => both + 0.5 * q_in * vdd,
        }
    }
}

/// One compared point of the study: a holding vector's edge at one slew,
/// the kit's value there (table lookup at our index_1) and ours under each
/// of CONVENTIONS, in that order.
#[derive(Clone, Debug, PartialEq)]
pub struct StudyPoint {
    pub cell: String,
    pub label: String,
    /// input_rise_power or input_fall_power.
    pub class: String,
    pub slew: f64,
    pub kit: f64,
    pub values: Vec<f64>,
}

/// The study's points of one cell from its nominal hold records (`get` reads
/// a record by name, "hold.<id>.<i>.q_rise" ...), against the kit cell.
pub fn study_points(def: &CellDef, vdd: f64, slews: &[f64], get: &dyn Fn(&str) -> Result<f64, String>, theirs: &Cell) -> Result<Vec<StudyPoint>, String> {
    let mut out = Vec::new();
    for h in def.holds() {
        let (id, label) = (h.id(), h.label());
        for class in INPUT_POWER_CLASSES {
            let k = kit_input_table(def, theirs, class, &label)?;
            let edge = if class == "input_rise_power" { "rise" } else { "fall" };
            for (i, slew) in slews.iter().enumerate() {
                let q = |what: &str| get(&format!("hold.{id}.{i}.{what}"));
                let (qp, qb, qi) = (q(&format!("q_{edge}"))?, q(&format!("q_{edge}_vpb"))?, q(&format!("qin_{edge}"))?);
                out.push(StudyPoint {
                    cell: def.name.to_string(),
                    label: label.clone(),
                    class: class.to_string(),
                    slew: *slew,
                    kit: k.lookup(*slew, 0.0),
                    values: CONVENTIONS.iter().map(|c| c.energy(vdd, qp, qb, qi)).collect(),
                });
            }
        }
    }
    Ok(out)
}

/// How one convention reproduces the kit over a set of points.
#[derive(Clone, Debug, PartialEq)]
pub struct ConventionFit {
    pub convention: Convention,
    /// Median relative error against the kit's value.
    pub median: f64,
    /// Points where ours and the kit's have the same sign, of `count`.
    pub signs_agree: usize,
    pub count: usize,
}

/// Each convention's median relative error and sign agreement over `points`.
pub fn convention_fits(points: &[StudyPoint]) -> Result<Vec<ConventionFit>, String> {
    let mut out = Vec::new();
    for (k, c) in CONVENTIONS.iter().enumerate() {
        let errs: Vec<f64> = points.iter().map(|p| rel_error(p.values[k], p.kit)).collect();
        let signs_agree = points.iter().filter(|p| p.values[k] != 0.0 && p.kit != 0.0 && (p.values[k] > 0.0) == (p.kit > 0.0)).count();
        out.push(ConventionFit { convention: *c, median: median(&errs).map_err(|e| format!("convention {}: {e}", c.name()))?, signs_agree, count: points.len() });
    }
    Ok(out)
}

/// The convention that reproduces the kit best: the least median error
/// among those whose sign agrees at every point, or None when none does
/// (or a median is undecided).
pub fn best_convention(fits: &[ConventionFit]) -> Option<Convention> {
    if fits.iter().any(|f| f.median.is_nan()) {
        return None;
    }
    fits.iter().filter(|f| f.count > 0 && f.signs_agree == f.count).min_by(|a, b| a.median.total_cmp(&b.median)).map(|f| f.convention)
}

/// The records of the plain netlists' nominal decks, run through the same
/// plan and pool as the characterisation (cache hits where the main run
/// left them), one set per cell (a latch's two decks merged), with the note
/// of how many ran.
pub fn plain_nominal_records(paths: &Paths, kit: &Kit, defs: &[&'static CellDef], jobs: usize) -> Result<(Setup, Vec<(String, crate::sim::records::Records)>, String), String> {
    let (setup, _, _) = Setup::from_kit(kit.clone(), &paths.root, defs.to_vec())?;
    let pool = Pool { workers: jobs.max(1), run_root: paths.out.join("check").join("kit").join("runs-plain"), cache: Cache::new(&paths.cache), progress: false };
    let points = vec![NamedPoint { name: "nominal".into(), point: crate::point::Coded::NOMINAL }];
    let (results, stats) = pool.run(setup.plan(&points))?;
    let mut ok = Vec::new();
    let mut errors = Vec::new();
    for (label, r) in results {
        match r {
            Ok(recs) => ok.push((label.cell.clone(), recs)),
            Err(e) => errors.push(e.to_string()),
        }
    }
    let out = records_per_cell(ok);
    if !errors.is_empty() {
        return Err(format!("nominal runs of the plain netlists failed:\n{}", errors.join("\n")));
    }
    Ok((setup, out, format!("{} decks, {} run by ngspice, {} from the cache, {:.1} s", stats.jobs, stats.ran, stats.cached, stats.wall_s)))
}

/// One record set per cell, in the order the cells first come: a latch's
/// point is two decks (arcs and leakage), merged as the characterisation
/// merges them.
pub fn records_per_cell(decks: Vec<(String, crate::sim::records::Records)>) -> Vec<(String, crate::sim::records::Records)> {
    let mut out: Vec<(String, crate::sim::records::Records)> = Vec::new();
    for (cell, recs) in decks {
        match out.iter_mut().find(|(c, _)| *c == cell) {
            Some((_, m)) => m.extend(recs),
            None => out.push((cell, recs)),
        }
    }
    out
}

/// The study's report section: per convention the median relative error
/// and sign agreement over every holding vector of every cell, then per
/// cell, pin and edge, and each vector's values at the middle slew. Checks
/// first that (a) from the raw records is what the characterisation
/// writes (from_records on the same records).
pub fn convention_study(paths: &Paths, kit: &Kit, defs: &[&'static CellDef], kit_lib: &liberty::Group, kit_header: &liberty::Header, jobs: usize) -> Result<(String, bool), String> {
    let (setup, recs, note) = plain_nominal_records(paths, kit, defs, jobs)?;
    let mut all = Vec::new();
    for def in defs {
        let (_, r) = recs.iter().find(|(c, _)| c == def.name).ok_or_else(|| format!("no nominal run of cell {}", def.name))?;
        let get = |n: &str| -> Result<f64, String> { r.get(n).copied().ok_or_else(|| format!("cell {}: record {n} missing", def.name)) };
        let grid = &setup.grids[def.name];
        let theirs = liberty::read_cell(kit_lib, kit_header, def.kit_name).map_err(|e| e.to_string())?;
        let pts = study_points(def, setup.cond.vdd, &grid.slews, &get, &theirs)?;
        let written = crate::sim::result::from_records(def, &setup.netlists[def.name], &crate::point::Coded::NOMINAL, &setup.cond, grid, setup.split, r)?;
        for p in &pts {
            let ip = written.input_power(&p.label).ok_or_else(|| format!("cell {}: characterisation has no input-pin power {}", def.name, p.label))?;
            let t = ip.table(input_power_table(&p.class).expect("input class")).expect("rise or fall");
            let i = grid.slews.iter().position(|s| *s == p.slew).expect("grid slew");
            if t.values[i][0] != p.values[0] {
                return Err(format!("cell {} {} {} slew {i}: convention (a) gives {:e} J, the characterisation {:e} J: the study does not read what is written", def.name, p.label, p.class, p.values[0], t.values[i][0]));
            }
        }
        all.extend(pts);
    }
    let mut s = String::new();
    let _ = writeln!(s, "input-pin power convention study: the nominal hold decks of the plain netlists ({note}), every holding vector, both edges, every slew of our index_1, against the kit's input-pin rise_power/fall_power looked up there; (a) is what is written");
    if all.is_empty() {
        let _ = writeln!(s, "  no cell has a holding vector: nothing to study");
        return Ok((s, true));
    }
    let fits = convention_fits(&all)?;
    for f in &fits {
        let _ = writeln!(s, "  {:<40} median relative error {:>7.1} %   sign agrees at {}/{} points", f.convention.name(), 100.0 * f.median, f.signs_agree, f.count);
    }
    let _ = writeln!(
        s,
        "  best (least median among the conventions whose sign agrees everywhere): {}",
        best_convention(&fits).map(|c| c.name()).unwrap_or("none: no convention agrees in sign at every point")
    );
    let _ = writeln!(s, "  per cell, pin and edge, median relative error per convention (a) (b) (c) (d):");
    let mut groups: Vec<(String, String, String)> = Vec::new();
    for p in &all {
        let key = (p.cell.clone(), crate::validate::written::split_label(&p.label).0.to_string(), p.class.clone());
        if !groups.contains(&key) {
            groups.push(key);
        }
    }
    for (cell, pin, class) in &groups {
        let sub: Vec<StudyPoint> = all.iter().filter(|p| &p.cell == cell && crate::validate::written::split_label(&p.label).0 == pin && &p.class == class).cloned().collect();
        let f = convention_fits(&sub)?;
        let _ = writeln!(s, "    {cell} {pin} {class:<16} {}", f.iter().map(|f| format!("{:>7.1} %", 100.0 * f.median)).collect::<Vec<_>>().join(" "));
    }
    let mid = PINCAP_SLEW_INDEX;
    let shown: Vec<&StudyPoint> = defs.iter().flat_map(|def| {
        let slew = setup.grids[def.name].slews[mid];
        all.iter().filter(move |p| p.cell == def.name && p.slew == slew)
    }).collect();
    let values = study_values(mid, &shown);
    s.push_str(&values);
    // The values as printed, read back against the points they come from:
    // (a) is what the characterisation writes, which the entries gate
    // compares with its independent decks; the kit's is its Liberty's.
    let r = read_back_study_values(&values, &shown)?;
    s.push_str(&r.report("the study's points (the nominal hold records and the kit's Liberty)"));
    Ok((s, r.pass()))
}

/// The study's values at one slew point, in the reports' energy unit.
pub fn study_values(mid: usize, shown: &[&StudyPoint]) -> String {
    let mut s = String::new();
    let e = crate::units::ENERGY;
    let _ = writeln!(s, "  values at slew point {mid} of our index_1 ({}): kit, then (a) (b) (c) (d)", e.label);
    let fj = |v: f64| format!("{:+.3}", e.of(v));
    for p in shown {
        let _ = writeln!(s, "    {} {:<22} {:<16} kit {}   ours {}", p.cell, p.label, p.class, fj(p.kit), p.values.iter().map(|v| fj(*v)).collect::<Vec<_>>().join(" "));
    }
    s
}

/// study_values' text read back against its points, one line each in
/// order: the kit's value and ours under each convention, in the unit the
/// heading names (crate::readback).
pub fn read_back_study_values(text: &str, shown: &[&StudyPoint]) -> Result<crate::readback::Readback, String> {
    let mut l = crate::readback::Lines::new("the input-pin power study", text);
    let mut r = crate::readback::Readback::new("the input-pin power study's values");
    let head = l.prefixed("  values at slew point ")?;
    let unit = head.split_once("of our index_1 (").and_then(|(_, u)| u.split_once("): kit, then (a) (b) (c) (d)")).map(|(u, _)| u).ok_or_else(|| l.err("expected 'of our index_1 (<unit>): kit, then (a) (b) (c) (d)'"))?;
    for p in shown {
        let line = l.prefixed(&format!("    {} {}", p.cell, p.label))?;
        let words: Vec<&str> = line.split_whitespace().collect();
        let [class, "kit", kit, "ours", ours @ ..] = words.as_slice() else { return Err(l.err("expected '<class> kit <value> ours <values>'")) };
        let group = format!("{} {} {}", p.cell, p.label, p.class);
        r.word(&group, "class", class, &p.class);
        r.figure(&group, "kit", kit, unit, p.kit)?;
        if ours.len() != p.values.len() {
            return Err(l.err(&format!("expected {} values after 'ours'", p.values.len())));
        }
        for (k, (o, v)) in ours.iter().zip(&p.values).enumerate() {
            r.figure(&group, &format!("({})", (b'a' + k as u8) as char), o, unit, *v)?;
        }
    }
    l.end()?;
    Ok(r)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::validate::fixtures::{header, synthetic, synthetic_cell};

    /// A cell's pooled verdicts from its medians, with its hvt copy past
    /// 25 % so that no wider pooled figure applies (the strict figures).
    fn pooled(cell: &str, delay: f64, power: f64) -> (String, ClassVerdict, bool) {
        (cell.to_string(), pooled_delay_verdict(delay, 1.0), pooled_power_ok(power))
    }

    #[test]
    fn kit_gate_fails_when_one_cell_misses_one_term() {
        let ok = |c: &str| pooled(c, 0.2, 0.3);
        assert!(pooled_pass(&[ok("a"), ok("b"), ok("c")]));
        for (d, p) in [(0.2501, 0.3), (0.2, 0.4001)] {
            for k in 0..3 {
                let mut v = vec![ok("a"), ok("b"), ok("c")];
                v[k] = pooled("x", d, p);
                assert!(!pooled_pass(&v), "cell {k} with medians {d} {p}");
            }
        }
        assert!(!pooled_pass(&[]), "no cell compared is not a pass");
    }

    /// The pooled delay median: just inside and just past 25 %, and past it
    /// each term of the wider verdict just inside and just past (the wider
    /// figure, the cell's own hvt copy).
    #[test]
    fn pooled_delay_verdict_each_term_just_inside_and_just_past() {
        let w = KIT_WIDER_POOLED_DELAY;
        assert_eq!(pooled_delay_verdict(0.2499, 0.9), ClassVerdict::Pass);
        assert_eq!(pooled_delay_verdict(0.2501, 0.2499), ClassVerdict::PassWider);
        assert_eq!(pooled_delay_verdict(w - 1e-4, 0.2499), ClassVerdict::PassWider);
        assert_eq!(pooled_delay_verdict(w + 1e-4, 0.2499), ClassVerdict::Miss, "past the wider figure");
        assert_eq!(pooled_delay_verdict(0.2501, 0.2501), ClassVerdict::Miss, "hvt copy just past 25 %: no reason");
        assert_eq!(pooled_delay_verdict(f64::NAN, 0.1), ClassVerdict::Miss);
        assert_eq!(pooled_delay_verdict(0.2501, f64::NAN), ClassVerdict::Miss, "no hvt median, no reason");
        // One cell failing alone fails the gate, on either term.
        let ok = |c: &str| (c.to_string(), ClassVerdict::Pass, true);
        assert!(pooled_pass(&[ok("a"), ok("b"), ("c".into(), ClassVerdict::PassWider, true)]));
        assert!(!pooled_pass(&[ok("a"), ("b".into(), ClassVerdict::Miss, true), ok("c")]));
        assert!(!pooled_pass(&[ok("a"), ("b".into(), ClassVerdict::Pass, false), ok("c")]));
        assert!(!pooled_pass(&[]));
    }

    /// The pooled power median just inside and just past 40 %, and NaN; the
    /// pooled delay median's limits are pooled_delay_verdict's test.
    #[test]
    fn pooled_power_limit_just_inside_and_just_past() {
        assert!(pooled_power_ok(0.3999));
        assert!(pooled_power_ok(KIT_POWER_MEDIAN));
        assert!(!pooled_power_ok(0.4001));
        assert!(!pooled_power_ok(f64::NAN), "an undecided median is a miss");
    }

    const W: [(&str, f64); 2] = [("cell_rise", 0.40), ("fall_power", 0.70)];

    /// Each class just inside and just past the specification's figure, with
    /// no wider bound and with one whose hvt reason holds.
    #[test]
    fn class_limits_just_inside_and_just_past_the_specification() {
        for (class, b) in [("cell_rise", 0.25), ("cell_fall", 0.25), ("rise_transition", 0.25), ("fall_transition", 0.25), ("rise_power", 0.40), ("fall_power", 0.40), ("input_rise_power", 0.40), ("input_fall_power", 0.40)] {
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

    fn row(cell: &str, class: &str, ours: f64, hvt: f64, listed: bool) -> ClassRow {
        ClassRow { cell: cell.into(), class: class.into(), ours, hvt, verdict: class_verdict(class, ours, hvt, &W, listed) }
    }

    /// Three cells of six classes each pass; one class of one cell moved
    /// just past its bound fails the gate, on each side of each bound, while
    /// the pooled medians pass.
    #[test]
    fn one_class_of_one_cell_fails_the_gate_while_the_rest_pass() {
        // Cell "c" has no holding vector: no input-pin power rows at all.
        // Cell "a" is a latch with every constraint class; "b" and "c" have
        // none.
        let classes: Vec<&str> = KIT_CLASSES.to_vec();
        let is_constraint = |c: &str| CONSTRAINT_CLASSES.iter().any(|(k, _, _)| *k == c);
        let good = || -> Vec<ClassRow> {
            ["a", "b", "c"]
                .iter()
                .flat_map(|cell| classes.iter().filter(move |c| (*cell != "c" || !INPUT_POWER_CLASSES.contains(c)) && (*cell == "a" || !is_constraint(c))).map(move |c| row(cell, c, 0.5 * spec_bound(c), 0.1, false)))
                .collect()
        };
        assert_eq!(good().len(), 14 + 8 + 6);
        let pooled: Vec<(String, ClassVerdict, bool)> = ["a", "b", "c"].iter().map(|c| pooled(c, 0.2, 0.3)).collect();
        assert!(kit_pass(&pooled, &good(), &[]));
        assert!(!kit_pass(&pooled, &[], &[]), "no class compared is not a pass");
        // One arc whose timing_type, sense or `when` differs from the kit's
        // fails the gate with every class and pooled median passing.
        assert!(!kit_pass(&pooled, &good(), &["dlxtp_1 arc GATE: timing_type combinational".to_string()]));
        // A constraint class not built: NOT-BUILT passes until the
        // constraints are built, then it is a MISS; on a combinational
        // cell it is a MISS at once.
        for (latch, built, pass) in [(true, false, true), (true, true, false), (false, false, false), (false, true, false)] {
            let mut rows = good();
            let k = rows.iter().position(|r| r.class == "hold_falling.fall_constraint").unwrap();
            rows[k].ours = f64::NAN;
            rows[k].verdict = missing_constraint_verdict(latch, built);
            assert_eq!(kit_pass(&pooled, &rows, &[]), pass, "latch {latch} built {built}");
        }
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
                assert_eq!(kit_pass(&pooled, &rows, &[]), pass, "{cell} {class} at {ours} (hvt {hvt}, listed {listed})");
            }
        }
        // The pooled verdict still fails the gate with every class passing.
        let mut p = pooled.clone();
        p[1] = super::tests::pooled("b", 0.2501, 0.3);
        assert!(!kit_pass(&p, &good(), &[]));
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
            // kit_copy leaves the input-pin power as it is: those classes
            // are exact, and they are not in the pooled power median below.
            assert_eq!(m.class("input_rise_power"), Some(0.0));
            assert_eq!(m.class("input_fall_power"), Some(0.0));
            for (class, med) in m.classes.iter().filter(|(c, _)| !INPUT_POWER_CLASSES.contains(&c.as_str())) {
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

    /// `cell` with every input pin's internal_power replaced by one group
    /// without `when`, as the kit writes it, tables from `rise(pin, i)` and
    /// `fall(pin, i)` over `slews`.
    fn kit_input_groups(cell: &Cell, def: &CellDef, slews: &[f64], rise: &dyn Fn(&str, usize) -> f64, fall: &dyn Fn(&str, usize) -> f64) -> Cell {
        let mut k = cell.clone();
        for p in k.pins.iter_mut().filter(|p| def.inputs.contains(&p.name.as_str())) {
            let t = |f: &dyn Fn(&str, usize) -> f64| crate::table::Table::new(slews.to_vec(), vec![], (0..slews.len()).map(|i| vec![f(&p.name, i)]).collect());
            p.internal_power = vec![crate::liberty::cell::InternalPower { related_pin: None, related_pg_pin: None, when: None, rise_power: Some(t(rise)), fall_power: Some(t(fall)) }];
        }
        k
    }

    fn kit_rise(_: &str, i: usize) -> f64 {
        -3e-15 * (1.0 + 0.05 * i as f64)
    }
    fn kit_fall(_: &str, i: usize) -> f64 {
        4e-15 * (1.0 + 0.05 * i as f64)
    }

    /// The input-pin power classes: nand3_1 has three holding vectors per
    /// pin, each compared with the kit's one group of its pin. Per pin the
    /// three vectors carry unequal errors (rise 5 %, 20 %, 300 %; fall 1 %,
    /// 50 %, 90 %): each class's median is the middle one, not the least or
    /// the greatest, whichever vector carries which; the per-vector medians
    /// follow the vectors; the pooled power median is not moved.
    #[test]
    fn input_power_medians_are_medians_in_either_order() {
        let def = cells::find("nand3_1").unwrap();
        let h = header();
        let d = std::env::temp_dir().join(format!("irsmith-kitin-{}", std::process::id()));
        let base = synthetic_cell(def);
        let slews = base.input_power[0].rise_power.index_1.clone();
        for (n, (er, ef)) in [([0.05, 0.20, 3.0], [0.01, 0.5, 0.9]), ([3.0, 0.20, 0.05], [0.9, 0.5, 0.01])].into_iter().enumerate() {
            let mut r = base.clone();
            let holds = def.holds();
            for (k, ip) in r.input_power.iter_mut().enumerate() {
                let m = holds[..k].iter().filter(|h| h.pin == holds[k].pin).count();
                for i in 0..slews.len() {
                    ip.rise_power.values[i][0] = kit_rise(&ip.pin, i) * (1.0 + er[m]);
                    ip.fall_power.values[i][0] = kit_fall(&ip.pin, i) * (1.0 + ef[m]);
                }
            }
            let ours = written_result(def, &r, &h, &d.join(format!("ours{n}"))).unwrap();
            let theirs = kit_input_groups(&ours, def, &slews, &kit_rise, &kit_fall);
            let m = kit_medians(def, &ours, &theirs, &[]).unwrap();
            let near = |a: Option<f64>, b: f64| a.is_some_and(|a| (a - b).abs() < 1e-4);
            assert!(near(m.class("input_rise_power"), 0.20), "order {n}: {:?} (least 0.05, greatest 3.0)", m.class("input_rise_power"));
            assert!(near(m.class("input_fall_power"), 0.5), "order {n}: {:?} (least 0.01, greatest 0.9)", m.class("input_fall_power"));
            for (k, hd) in holds.iter().enumerate() {
                let mm = holds[..k].iter().filter(|x| x.pin == hd.pin).count();
                let arc = |c: &str| m.per_arc.iter().find(|(cl, l, _)| cl == c && *l == hd.label()).map(|(_, _, v)| *v);
                assert!(near(arc("input_rise_power"), er[mm]), "{} {:?}", hd.label(), arc("input_rise_power"));
                assert!(near(arc("input_fall_power"), ef[mm]), "{} {:?}", hd.label(), arc("input_fall_power"));
            }
            // The same kit cell without the input-pin groups' change: the
            // pooled power median is the output pin's alone.
            let plain = kit_medians(def, &ours, &ours, &[]).unwrap();
            assert_eq!(m.power, plain.power);
        }
        let _ = std::fs::remove_dir_all(&d);
    }

    /// Cells without a holding vector have no input-pin power class: no
    /// row, not a pass and not a zero.
    #[test]
    fn cells_without_holding_vectors_have_no_input_power_row() {
        let h = header();
        let d = std::env::temp_dir().join(format!("irsmith-kitnohold-{}", std::process::id()));
        for name in ["inv_4", "xnor2_1"] {
            let def = cells::find(name).unwrap();
            assert!(def.holds().is_empty(), "{name}");
            let ours = written_result(def, &synthetic_cell(def), &h, &d.join(name)).unwrap();
            let m = kit_medians(def, &ours, &ours, &[]).unwrap();
            assert_eq!(m.classes.len(), 6, "{name}: {:?}", m.classes);
            assert!(m.class("input_rise_power").is_none() && m.class("input_fall_power").is_none());
        }
        let _ = std::fs::remove_dir_all(&d);
    }

    /// `ours` with its output pin written as the kit writes it: one timing
    /// group per related pin and timing_sense and one internal_power group
    /// per related pin, none with a `when` (each the first of ours of its
    /// pin, and sense).
    fn kit_shaped(ours: &Cell, output: &str) -> Cell {
        let mut k = ours.clone();
        let out = k.pins.iter_mut().find(|p| p.name == output).unwrap();
        let mut timing: Vec<crate::liberty::cell::Timing> = Vec::new();
        for g in &out.timing {
            if !timing.iter().any(|t| t.related_pin == g.related_pin && t.timing_sense == g.timing_sense) {
                timing.push(crate::liberty::cell::Timing { when: None, ..g.clone() });
            }
        }
        let mut power: Vec<crate::liberty::cell::InternalPower> = Vec::new();
        for g in &out.internal_power {
            if !power.iter().any(|p| p.related_pin == g.related_pin) {
                power.push(crate::liberty::cell::InternalPower { when: None, ..g.clone() });
            }
        }
        out.timing = timing;
        out.internal_power = power;
        k
    }

    const DELAY_CLASSES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

    fn timing_table<'a>(g: &'a crate::liberty::cell::Timing, class: &str) -> &'a crate::table::Table {
        match class {
            "cell_rise" => g.cell_rise.as_ref(),
            "cell_fall" => g.cell_fall.as_ref(),
            "rise_transition" => g.rise_transition.as_ref(),
            _ => g.fall_transition.as_ref(),
        }
        .unwrap()
    }

    fn power_table<'a>(g: &'a crate::liberty::cell::InternalPower, class: &str) -> &'a crate::table::Table {
        if class == "rise_power" { g.rise_power.as_ref() } else { g.fall_power.as_ref() }.unwrap()
    }

    /// Against a kit-shaped o21ai_1, B1's three side vectors (A1 or A2 or
    /// both high) all land on the kit's one timing group of B1 and its one
    /// internal_power group, table by table; every arc of the cell finds its
    /// kit table and the medians come out.
    #[test]
    fn kit_table_takes_the_kits_one_group_for_every_side_vector() {
        let def = cells::find("o21ai_1").unwrap();
        let d = std::env::temp_dir().join(format!("irsmith-kittab-o21-{}", std::process::id()));
        let ours = written_result(def, &synthetic_cell(def), &header(), &d).unwrap();
        let kit = kit_shaped(&ours, def.output);
        let out = kit.pin(def.output).unwrap();
        let b1: Vec<String> = def.arcs().iter().filter(|a| a.pin == "B1").map(|a| a.label()).collect();
        assert_eq!(b1.len(), 3, "{b1:?}");
        let tg: Vec<_> = out.timing.iter().filter(|g| g.related_pin == "B1").collect();
        let pg: Vec<_> = out.internal_power.iter().filter(|g| g.related_pin.as_deref() == Some("B1")).collect();
        assert_eq!((tg.len(), pg.len()), (1, 1));
        for label in &b1 {
            for class in DELAY_CLASSES {
                assert!(std::ptr::eq(kit_table(def, &kit, class, label).unwrap(), timing_table(tg[0], class)), "{label} {class}");
            }
            for class in ["rise_power", "fall_power"] {
                assert!(std::ptr::eq(kit_table(def, &kit, class, label).unwrap(), power_table(pg[0], class)), "{label} {class}");
            }
        }
        kit_medians(def, &ours, &kit, &[]).unwrap();
        let _ = std::fs::remove_dir_all(&d);
    }

    /// Against a kit-shaped xnor2_1 (two timing groups per pin, one per
    /// sense), each arc takes the group of its own timing_sense: A when !B
    /// the negative_unate one, A when B the positive_unate one, and so for
    /// B; the power of both arcs of a pin is the pin's one group.
    #[test]
    fn kit_table_picks_the_kit_timing_group_by_timing_sense() {
        let def = cells::find("xnor2_1").unwrap();
        let d = std::env::temp_dir().join(format!("irsmith-kittab-xnor-{}", std::process::id()));
        let ours = written_result(def, &synthetic_cell(def), &header(), &d).unwrap();
        let kit = kit_shaped(&ours, def.output);
        let out = kit.pin(def.output).unwrap();
        assert_eq!(out.timing.len(), 4);
        for pin in ["A", "B"] {
            let arcs: Vec<_> = def.arcs().into_iter().filter(|a| a.pin == pin).collect();
            let senses: Vec<&str> = arcs.iter().map(|a| a.sense.liberty()).collect();
            assert!(senses.contains(&"negative_unate") && senses.contains(&"positive_unate"), "{pin}: {senses:?}");
            for a in &arcs {
                let want = out.timing.iter().find(|g| g.related_pin == pin && g.timing_sense.as_deref() == Some(a.sense.liberty())).unwrap();
                let other = out.timing.iter().find(|g| g.related_pin == pin && g.timing_sense.as_deref() != Some(a.sense.liberty())).unwrap();
                for class in DELAY_CLASSES {
                    let t = kit_table(def, &kit, class, &a.label()).unwrap();
                    assert!(std::ptr::eq(t, timing_table(want, class)), "{} {class}", a.label());
                    assert!(t != timing_table(other, class), "{} {class}: the two groups differ", a.label());
                }
                let pg = out.internal_power.iter().find(|g| g.related_pin.as_deref() == Some(pin)).unwrap();
                assert!(std::ptr::eq(kit_table(def, &kit, "fall_power", &a.label()).unwrap(), power_table(pg, "fall_power")));
            }
        }
        let _ = std::fs::remove_dir_all(&d);
    }

    /// A kit cell with no timing group of the arc's pin and sense, or two,
    /// or the group without the table, or no output internal_power group of
    /// the pin, or two, is an error, not a pass. A group with the arc's own
    /// `when` is taken over the one without, and two of those are an error.
    #[test]
    fn kit_table_with_none_or_two_candidate_groups_is_an_error() {
        let def = cells::find("o21ai_1").unwrap();
        let d = std::env::temp_dir().join(format!("irsmith-kittab-err-{}", std::process::id()));
        let ours = written_result(def, &synthetic_cell(def), &header(), &d).unwrap();
        let kit = kit_shaped(&ours, def.output);
        let label = def.arcs().iter().find(|a| a.pin == "B1").unwrap().label();
        let when = label.split_once(" when ").unwrap().1.to_string();
        let out_ix = kit.pins.iter().position(|p| p.name == def.output).unwrap();
        let edit = |f: &dyn Fn(&mut crate::liberty::cell::Pin)| -> Cell {
            let mut k = kit.clone();
            f(&mut k.pins[out_ix]);
            k
        };
        let err = |k: &Cell, class: &str| kit_table(def, k, class, &label).unwrap_err();
        // Timing: none of the pin and sense (removed; or of the other sense
        // only), two, one without the table.
        let none = edit(&|p| p.timing.retain(|g| g.related_pin != "B1"));
        let e = err(&none, "cell_rise");
        assert!(e.contains("0 timing groups of B1 with timing_type combinational and timing_sense negative_unate, not one"), "{e}");
        let other_sense = edit(&|p| p.timing.iter_mut().filter(|g| g.related_pin == "B1").for_each(|g| g.timing_sense = Some("positive_unate".into())));
        assert!(err(&other_sense, "cell_fall").contains("0 timing groups of B1"));
        let two = edit(&|p| {
            let g = p.timing.iter().find(|g| g.related_pin == "B1").unwrap().clone();
            p.timing.push(g);
        });
        let e = err(&two, "rise_transition");
        assert!(e.contains("2 timing groups of B1 with timing_type combinational and timing_sense negative_unate, not one"), "{e}");
        let no_fall = edit(&|p| p.timing.iter_mut().filter(|g| g.related_pin == "B1").for_each(|g| g.cell_fall = None));
        let e = err(&no_fall, "cell_fall");
        assert!(e.contains(&format!("the group for {label} has no cell_fall table")), "{e}");
        kit_table(def, &no_fall, "cell_rise", &label).unwrap();
        assert!(kit_medians(def, &ours, &no_fall, &[]).is_err(), "the medians stop on it too");
        // Power: none of the pin, two without a `when`, one without the
        // table.
        let none = edit(&|p| p.internal_power.retain(|g| g.related_pin.as_deref() != Some("B1")));
        let e = err(&none, "rise_power");
        assert!(e.contains(&format!("0 internal_power groups of B1 with when Some({when:?}) and 0 without, not one")), "{e}");
        let pg = kit.pins[out_ix].internal_power.iter().find(|g| g.related_pin.as_deref() == Some("B1")).unwrap().clone();
        let two = edit(&|p| p.internal_power.push(pg.clone()));
        let e = err(&two, "fall_power");
        assert!(e.contains("0 internal_power groups of B1 with when") && e.contains("and 2 without, not one"), "{e}");
        let no_rise = edit(&|p| p.internal_power.iter_mut().filter(|g| g.related_pin.as_deref() == Some("B1")).for_each(|g| g.rise_power = None));
        assert!(err(&no_rise, "rise_power").contains("has no rise_power table"));
        kit_table(def, &no_rise, "fall_power", &label).unwrap();
        // A group with the arc's own `when` beside the plain one is the
        // one taken; two such groups are an error.
        let own = crate::liberty::cell::InternalPower { when: Some(when.clone()), ..pg.clone() };
        let with_own = edit(&|p| p.internal_power.insert(0, own.clone()));
        let t = kit_table(def, &with_own, "rise_power", &label).unwrap();
        assert!(std::ptr::eq(t, with_own.pins[out_ix].internal_power[0].rise_power.as_ref().unwrap()));
        let two_own = edit(&|p| {
            p.internal_power.insert(0, own.clone());
            p.internal_power.insert(0, own.clone());
        });
        let e = err(&two_own, "rise_power");
        assert!(e.contains("2 internal_power groups of B1 with when") && e.contains("and 1 without, not one"), "{e}");
        let _ = std::fs::remove_dir_all(&d);
    }

    /// A kit cell whose input pin lacks its input-pin power, or a table of
    /// it, or has two groups where one is wanted, is an error, not a pass.
    #[test]
    fn kit_cell_lacking_input_pin_power_is_an_error() {
        let def = cells::find("nand2_1").unwrap();
        let h = header();
        let d = std::env::temp_dir().join(format!("irsmith-kitnoin-{}", std::process::id()));
        let r = synthetic_cell(def);
        let slews = r.input_power[0].rise_power.index_1.clone();
        let ours = written_result(def, &r, &h, &d.join("ours")).unwrap();
        let kit = kit_input_groups(&ours, def, &slews, &kit_rise, &kit_fall);
        kit_medians(def, &ours, &kit, &[]).unwrap();
        let pin = |k: &Cell, name: &str| -> usize { k.pins.iter().position(|p| p.name == name).unwrap() };
        let mut none = kit.clone();
        let pb = pin(&none, "B");
        none.pins[pb].internal_power.clear();
        let e = kit_medians(def, &ours, &none, &[]).unwrap_err();
        assert!(e.contains("pin B has 0 input-pin internal_power groups"), "{e}");
        let mut no_fall = kit.clone();
        let pa = pin(&no_fall, "A");
        no_fall.pins[pa].internal_power[0].fall_power = None;
        let e = kit_medians(def, &ours, &no_fall, &[]).unwrap_err();
        assert!(e.contains("internal_power of A has no fall_power"), "{e}");
        let mut two = kit.clone();
        let pb2 = pin(&two, "B");
        let g = two.pins[pb2].internal_power[0].clone();
        two.pins[pb2].internal_power.push(g);
        let e = kit_medians(def, &ours, &two, &[]).unwrap_err();
        assert!(e.contains("pin B has 0 input-pin internal_power groups with when Some(\"!A\") and 2 without"), "{e}");
        let _ = std::fs::remove_dir_all(&d);
    }

    /// Hold records of nand2_1 at every slew: the VPWR, VPB and input
    /// source charges of each edge (ngspice signs: negative while a source
    /// delivers).
    fn hold_records(def: &CellDef, n: usize, q: [f64; 6]) -> crate::sim::records::Records {
        let mut r = crate::sim::records::Records::new();
        for h in def.holds() {
            for i in 0..n {
                for (k, what) in ["q_rise", "q_rise_vpb", "qin_rise", "q_fall", "q_fall_vpb", "qin_fall"].iter().enumerate() {
                    r.insert(format!("hold.{}.{i}.{what}", h.id()), q[k] * (1.0 + 0.01 * i as f64));
                }
            }
        }
        r
    }

    /// The study: a kit that is VDD x the VPWR charge is reproduced by (b)
    /// exactly, and (a) is off by the VPB share; a kit that is (a) is
    /// reproduced by (a). Signs are counted per point.
    #[test]
    fn convention_study_finds_the_convention_the_kit_was_made_with() {
        let def = cells::find("nand2_1").unwrap();
        let h = header();
        let d = std::env::temp_dir().join(format!("irsmith-kitconv-{}", std::process::id()));
        let r = synthetic_cell(def);
        let slews = r.input_power[0].rise_power.index_1.clone();
        let ours = written_result(def, &r, &h, &d.join("ours")).unwrap();
        let vdd = 1.8;
        // Rising: VPWR takes back 2.0 fC, VPB 0.4 fC, the pin takes 2.4 fC;
        // falling the other way.
        let q = [2.0e-15, 0.4e-15, -2.4e-15, -2.0e-15, -0.4e-15, 2.3e-15];
        let recs = hold_records(def, slews.len(), q);
        let get = |n: &str| recs.get(n).copied().ok_or_else(|| format!("record {n} missing"));
        let scale = |i: usize| 1.0 + 0.01 * i as f64;
        for (kit_conv, want_a, want_b) in [(Convention::VpwrOnly, 0.2, 0.0), (Convention::SupplyBoth, 0.0, 1.0 / 6.0)] {
            let e = |qp: f64, qb: f64, qi: f64, i: usize| kit_conv.energy(vdd, qp * scale(i), qb * scale(i), qi * scale(i));
            let kit = kit_input_groups(&ours, def, &slews, &|_, i| e(q[0], q[1], q[2], i), &|_, i| e(q[3], q[4], q[5], i));
            let pts = study_points(def, vdd, &slews, &get, &kit).unwrap();
            assert_eq!(pts.len(), 2 * 2 * slews.len());
            let fits = convention_fits(&pts).unwrap();
            assert!((fits[0].median - want_a).abs() < 1e-9, "{kit_conv:?}: (a) {}", fits[0].median);
            assert!((fits[1].median - want_b).abs() < 1e-9, "{kit_conv:?}: (b) {}", fits[1].median);
            assert!(fits.iter().all(|f| f.count == pts.len()));
            assert_eq!(fits[0].signs_agree, pts.len());
            assert_eq!(best_convention(&fits), Some(kit_conv));
        }
        // (c) on the rise: -(2.4 fC) 1.8 V + 1.2 fC 1.8 V = -2.16 fJ.
        let c = Convention::SupplyAndDriver.energy(vdd, q[0], q[1], q[2]);
        assert!((c + 2.16e-15).abs() < 1e-24, "{c}");
        let dd = Convention::SupplyLessDriver.energy(vdd, q[3], q[4], q[5]);
        assert!((dd - (2.4e-15 * 1.8 + 0.5 * 2.3e-15 * 1.8)).abs() < 1e-24, "{dd}");
        // A record missing is an error, never a default.
        let mut short = recs.clone();
        short.remove(&format!("hold.{}.3.q_fall_vpb", def.holds()[1].id()));
        let get = |n: &str| short.get(n).copied().ok_or_else(|| format!("record {n} missing"));
        assert!(study_points(def, vdd, &slews, &get, &ours).is_err());
        let _ = std::fs::remove_dir_all(&d);
    }

    /// The study's printed values read back against their points; a value
    /// printed in pJ under the label fJ (1000 times too small), or twice
    /// what it is, is a MISS naming the cell, the vector, the table, the
    /// convention, the printed value and the value it should print.
    #[test]
    fn the_study_values_read_back_and_a_wrong_scale_is_caught() {
        let p = |label: &str, class: &str, kit: f64, a: f64| StudyPoint { cell: "nand2_1".into(), label: label.into(), class: class.into(), slew: 0.1e-9, kit, values: vec![a, 0.8 * a, 1.3 * a, 0.6 * a] };
        let pts = [p("A when !B", "input_rise_power", -3.97e-15, -3.551e-15), p("A when !B", "input_fall_power", 3.99e-15, 3.552e-15), p("B when !A", "input_rise_power", -4.1e-15, -3.2e-15)];
        let shown: Vec<&StudyPoint> = pts.iter().collect();
        let text = study_values(3, &shown);
        assert!(text.contains("    nand2_1 A when !B              input_fall_power kit +3.990   ours +3.552 +2.842 +4.618 +2.131"), "{text}");
        let r = read_back_study_values(&text, &shown).unwrap();
        assert!(r.pass() && r.ties.len() == 15, "{:?}", r.miss_lines());
        for (from, to, says) in [("ours +3.552", "ours +0.004", "(a): printed +0.004 fJ, should print +3.552 fJ, 888.0 times"), ("kit +3.990", "kit +7.980", "kit: printed +7.980 fJ, should print +3.990 fJ, 0.5000 times")] {
            let r = read_back_study_values(&text.replacen(from, to, 1), &shown).unwrap();
            let m = r.miss_lines();
            assert_eq!(m.len(), 1, "{m:?}");
            assert!(m[0].starts_with(&format!("MISS nand2_1 A when !B input_fall_power, the input-pin power study's values, {says}")), "{}", m[0]);
        }
        // The heading's unit is the one read: the values under pJ are
        // 1000 times too large.
        let r = read_back_study_values(&text.replacen("(fJ)", "(pJ)", 1), &shown).unwrap();
        assert_eq!(r.miss_lines().len(), 3);
        // A line cut or added: the read fails.
        assert!(read_back_study_values(&text.replacen("    nand2_1 B when !A", "", 1), &shown).is_err());
        assert!(read_back_study_values(&format!("{text}    nand2_1 extra\n"), &shown).is_err());
    }

    /// The best convention is the least median, not the greatest, in either
    /// order, among those whose sign agrees at every point; a NaN median
    /// leaves it undecided.
    #[test]
    fn best_convention_is_the_least_median_with_every_sign_agreeing() {
        let f = |c, median, signs_agree| ConventionFit { convention: c, median, signs_agree, count: 10 };
        let a = vec![f(Convention::SupplyBoth, 0.30, 10), f(Convention::VpwrOnly, 0.12, 10), f(Convention::SupplyAndDriver, 0.05, 4), f(Convention::SupplyLessDriver, 0.90, 10)];
        let mut b = a.clone();
        b.reverse();
        for v in [&a, &b] {
            assert_eq!(best_convention(v), Some(Convention::VpwrOnly), "the least median among the sign-agreeing ones");
        }
        let mut one_off = a.clone();
        one_off[1].signs_agree = 9;
        assert_eq!(best_convention(&one_off), Some(Convention::SupplyBoth), "one point of the wrong sign disqualifies");
        let mut nan = a.clone();
        nan[3].median = f64::NAN;
        assert_eq!(best_convention(&nan), None);
        let none: Vec<ConventionFit> = a.iter().map(|x| ConventionFit { signs_agree: 0, ..x.clone() }).collect();
        assert_eq!(best_convention(&none), None);
    }

    #[test]
    fn kit_classes_are_the_table_classes_then_the_input_classes() {
        let t: Vec<&str> = TABLE_CLASSES.iter().map(|(c, _)| *c).collect();
        assert_eq!(&KIT_CLASSES[..6], t.as_slice());
        assert_eq!(&KIT_CLASSES[6..8], INPUT_POWER_CLASSES.as_slice());
        assert_eq!(&KIT_CLASSES[8..], CONSTRAINT_CLASSES.map(|(c, _, _)| c).as_slice());
        for (c, t, n) in CONSTRAINT_CLASSES {
            assert_eq!(c, format!("{t}.{n}"));
            assert_eq!(constraint_class(t, n), Ok(c));
            assert_eq!(spec_bound(c), KIT_DELAY_MEDIAN, "{c}: a timing table");
        }
        assert!(constraint_class("setup_rising", "rise_constraint").unwrap_err().contains("not a class the kit gate knows"));
        assert!(constraint_class("hold_falling", "cell_rise").is_err());
        assert!(INPUT_POWER_CLASSES.iter().all(|c| crate::validate::CLASSES.contains(c)), "the held-out gate's names of the same tables");
        // The kit gate reads each input-pin class's table through the
        // held-out gate's map of the same names.
        assert_eq!(INPUT_POWER_CLASSES.map(input_power_table), [Some("rise_power"), Some("fall_power")]);
        assert_eq!(input_power_table("rise_power"), None);
        check_wider(&[("input_fall_power", 0.8)]).unwrap();
        assert!(check_wider(&[("input_fall_power", 0.8001)]).is_err());
    }

    // ---- the latch: its pooled bound, its arcs' attributes, its
    // constraints

    /// The latch class's pooled figure: at most twice the specification's,
    /// and each term of its verdict just inside and just past.
    #[test]
    fn latch_pooled_bound_each_term_just_inside_and_just_past() {
        check_pooled_wider(KIT_WIDER_POOLED_DELAY).unwrap();
        check_pooled_wider(KIT_WIDER_POOLED_DELAY_LATCH).unwrap();
        check_pooled_wider(0.50).unwrap();
        assert!(check_pooled_wider(0.5001).is_err(), "just past twice 25 %");
        assert!(check_pooled_wider(0.25).is_err(), "not wider");
        assert!(check_pooled_wider(f64::NAN).is_err());
        let w = KIT_WIDER_POOLED_DELAY_LATCH;
        assert_eq!(pooled_delay_verdict_with(0.2499, 0.9, w), ClassVerdict::Pass);
        assert_eq!(pooled_delay_verdict_with(w - 1e-4, 0.2499, w), ClassVerdict::PassWider);
        assert_eq!(pooled_delay_verdict_with(w + 1e-4, 0.2499, w), ClassVerdict::Miss, "past the latch figure");
        assert_eq!(pooled_delay_verdict_with(w - 1e-4, 0.2501, w), ClassVerdict::Miss, "hvt copy past 25 %");
        assert_eq!(pooled_delay_verdict_with(f64::NAN, 0.1, w), ClassVerdict::Miss);
        assert_eq!(pooled_delay_verdict_with(0.3, f64::NAN, w), ClassVerdict::Miss);
    }

    fn medians_of(delay: f64) -> CellMedians {
        CellMedians { classes: vec![], per_arc: vec![], delay, power: 0.2 }
    }

    fn measurement(cells: &[(&str, f64, f64, bool)]) -> KitMeasurement {
        KitMeasurement {
            cells: cells.iter().map(|(c, o, h, _)| (c.to_string(), medians_of(*o), medians_of(*h))).collect(),
            hvt_note: String::new(),
            latch: cells.iter().map(|c| c.3).collect(),
            attribute_misses: vec![vec![]; cells.len()],
            constraints: vec![vec![]; cells.len()],
        }
    }

    /// A latch cell is judged by the latch figure, a combinational cell by
    /// KIT_WIDER_POOLED_DELAY: the same medians pass on one and miss on the
    /// other, and each applies only where the cell's own hvt copy is within
    /// 25 %.
    #[test]
    fn each_cell_takes_its_own_class_pooled_bound() {
        let m = measurement(&[("nand2_1", 0.30, 0.10, false), ("dlxtp_1", 0.30, 0.10, true), ("inv_4", 0.2550, 0.1, false), ("dlxtp_1", 0.2550, 0.1, true)]);
        assert_eq!(m.pooled_delay_verdict(0), ClassVerdict::Miss, "30 % is past the combinational 26 %");
        assert_eq!(m.pooled_delay_verdict(1), ClassVerdict::PassWider);
        assert_eq!(m.pooled_delay_verdict(2), ClassVerdict::PassWider);
        assert_eq!(m.pooled_delay_verdict(3), ClassVerdict::PassWider);
        let m = measurement(&[("inv_4", 0.2550, 0.2501, false), ("dlxtp_1", 0.2550, 0.1, true)]);
        assert_eq!(m.pooled_delay_verdict(0), ClassVerdict::Miss, "its own hvt copy just past 25 %");
        assert_eq!(m.pooled_delay_verdict(1), ClassVerdict::PassWider, "the other cell's hvt copy is not this one's");
        assert_eq!(m.pooled_wider(1), KIT_WIDER_POOLED_DELAY_LATCH);
        assert_eq!(m.pooled_wider(0), KIT_WIDER_POOLED_DELAY);
    }

    /// A cell's medians for the per-cell tests: its delay classes at the
    /// given cell_rise (ours, hvt) and the rest well inside, pooled medians
    /// as given.
    fn cell_medians(cell_rise: (f64, f64), pooled: (f64, f64), input_power: bool) -> (CellMedians, CellMedians) {
        let mut classes: Vec<(String, f64, f64)> = vec![
            ("cell_rise".into(), cell_rise.0, cell_rise.1),
            ("cell_fall".into(), 0.10, 0.10),
            ("rise_transition".into(), 0.15, 0.08),
            ("fall_transition".into(), 0.08, 0.08),
            ("rise_power".into(), 0.30, 0.32),
            ("fall_power".into(), 0.20, 0.22),
        ];
        if input_power {
            classes.push(("input_rise_power".into(), 0.2, 0.2));
            classes.push(("input_fall_power".into(), 0.2, 0.2));
        }
        let o = CellMedians { classes: classes.iter().map(|(c, o, _)| (c.clone(), *o)).collect(), per_arc: vec![], delay: pooled.0, power: 0.25 };
        let h = CellMedians { classes: classes.iter().map(|(c, _, h)| (c.clone(), *h)).collect(), per_arc: vec![], delay: pooled.1, power: 0.26 };
        (o, h)
    }

    /// Seven cells as synthetic medians near the named runs': four cells
    /// whose cell_rise passes only under the wider 33 % (their hvt copies
    /// well inside 25 %), xnor2_1's pooled median under the wider 26 %, and
    /// a latch under its 35 %.
    fn seven_cells() -> KitMeasurement {
        let mut m = KitMeasurement { cells: vec![], hvt_note: String::new(), latch: vec![], attribute_misses: vec![], constraints: vec![] };
        for (cell, cr, pooled, latch) in [
            ("inv_4", (0.314, 0.028), (0.196, 0.081), false),
            ("nand2_1", (0.187, 0.100), (0.090, 0.079), false),
            ("nand3_1", (0.269, 0.069), (0.153, 0.083), false),
            ("o21ai_1", (0.238, 0.078), (0.170, 0.120), false),
            ("xnor2_1", (0.293, 0.142), (0.252, 0.130), false),
            ("mux2i_1", (0.317, 0.082), (0.194, 0.095), false),
            ("dlxtp_1", (0.320, 0.232), (0.289, 0.182), true),
        ] {
            add_cell(&mut m, cell, cr, pooled, latch);
        }
        m
    }

    fn add_cell(m: &mut KitMeasurement, cell: &str, cell_rise: (f64, f64), pooled: (f64, f64), latch: bool) {
        let (o, h) = cell_medians(cell_rise, pooled, latch);
        m.cells.push((cell.to_string(), o, h));
        m.latch.push(latch);
        m.attribute_misses.push(vec![]);
        m.constraints.push(vec![]);
    }

    fn gate_passes(m: &KitMeasurement) -> bool {
        let v = m.judge_all(&[]).unwrap();
        let pooled: Vec<(String, ClassVerdict, bool)> = m.cells.iter().zip(&v).map(|((c, _, _), v)| (c.clone(), v.pooled_delay, v.pooled_power)).collect();
        let rows: Vec<ClassRow> = v.iter().flat_map(|v| v.rows.iter().cloned()).collect();
        kit_pass(&pooled, &rows, &[])
    }

    /// Adding a cell, one whose hvt copy barely moves its delays (as the
    /// nor2_1 that the issue "CI on a fixed sample within 60 minutes" tried:
    /// here a pooled shift of -1.48 points and cell_rise 20 % against
    /// 21.5 % hvt), or one that misses, leaves every other cell's verdicts
    /// as they were; under the earlier run-wide rule (the least shift over
    /// the cells) such a cell withdrew both wider bounds and four untouched
    /// cells missed.
    #[test]
    fn adding_a_cell_leaves_every_other_cells_verdict_as_it_was() {
        let before = seven_cells();
        let v0 = before.judge_all(&[]).unwrap();
        assert!(gate_passes(&before));
        // The cells that pass only under a wider figure do so here.
        for (k, cell) in [(0, "inv_4"), (2, "nand3_1"), (4, "xnor2_1"), (5, "mux2i_1")] {
            assert_eq!(before.cells[k].0, cell);
            assert_eq!(v0[k].rows[0].verdict, ClassVerdict::PassWider, "{cell} cell_rise");
        }
        assert_eq!(v0[4].pooled_delay, ClassVerdict::PassWider, "xnor2_1 pooled");
        assert_eq!(v0[6].pooled_delay, ClassVerdict::PassWider, "dlxtp_1 pooled");
        // A passing cell whose hvt copy barely moves it, a cell that
        // misses, at the end or in the middle of the list.
        for (cr, pooled, passes) in [((0.200, 0.215), (0.100, 0.1148), true), ((0.40, 0.10), (0.30, 0.29), false)] {
            for at in [before.cells.len(), 3] {
                let mut after = seven_cells();
                add_cell(&mut after, "nor2_1", cr, pooled, false);
                // Move the new cell to `at`.
                let k = after.cells.len() - 1;
                let c = after.cells.remove(k);
                after.cells.insert(at, c);
                let l = after.latch.remove(k);
                after.latch.insert(at, l);
                let v1 = after.judge_all(&[]).unwrap();
                let others: Vec<&CellVerdicts> = v1.iter().enumerate().filter(|(j, _)| *j != at).map(|(_, v)| v).collect();
                assert_eq!(others, v0.iter().collect::<Vec<_>>(), "nor2_1 at {at} changed another cell's verdict");
                assert_eq!(gate_passes(&after), passes, "nor2_1 {cr:?} {pooled:?}");
            }
        }
    }

    /// A cell whose hvt medians lack a class, or hold a NaN, is never
    /// judged by a wider figure: the first is an error naming the cell and
    /// the class, the second a miss of that cell alone.
    #[test]
    fn a_garbled_hvt_measurement_fails_its_own_cell_only() {
        let mut m = seven_cells();
        m.cells[2].2.classes.retain(|(c, _)| c != "cell_rise");
        let e = m.judge_all(&[]).unwrap_err();
        assert!(e.contains("nand3_1") && e.contains("cell_rise"), "{e}");
        let v0 = seven_cells().judge_all(&[]).unwrap();
        let mut m = seven_cells();
        m.cells[2].2.classes[0].1 = f64::NAN;
        m.cells[2].2.delay = f64::NAN;
        let v = m.judge_all(&[]).unwrap();
        assert_eq!(v[2].rows[0].verdict, ClassVerdict::Miss, "nand3_1 cell_rise 26.9 % with no hvt median");
        assert_eq!(v[2].pooled_delay, ClassVerdict::Pass, "its pooled 15.3 % needs no wider figure");
        assert!(!gate_passes(&m));
        for j in (0..v.len()).filter(|j| *j != 2) {
            assert_eq!(v[j], v0[j]);
        }
    }

    /// The per-cell condition on each side: a cell's cell_rise past 25 %
    /// and within 33 % passes with its own hvt copy just inside 25 % and
    /// misses just past it; the pooled figures the same. One cell failing
    /// among seven fails the gate while the other six keep their verdicts.
    #[test]
    fn each_cells_own_hvt_copy_just_inside_and_just_past_25_pct() {
        let base = seven_cells();
        let v0 = base.judge_all(&[]).unwrap();
        for k in 0..base.cells.len() {
            for (hvt, want) in [(0.2499, ClassVerdict::PassWider), (0.2501, ClassVerdict::Miss)] {
                let mut m = seven_cells();
                // cell_rise 30 %: past 25 %, inside 33 %.
                m.cells[k].1.classes[0].1 = 0.30;
                m.cells[k].2.classes[0].1 = hvt;
                let v = m.judge_all(&[]).unwrap();
                assert_eq!(v[k].rows[0].verdict, want, "{} cell_rise with its hvt copy at {hvt}", m.cells[k].0);
                assert_eq!(gate_passes(&m), want.ok(), "{} alone", m.cells[k].0);
                for j in (0..v.len()).filter(|j| *j != k) {
                    assert_eq!(v[j], v0[j], "{} changed with {}", m.cells[j].0, m.cells[k].0);
                }
                // The pooled median past 25 %, inside its class's figure.
                let mut m = seven_cells();
                m.cells[k].1.delay = 0.255;
                m.cells[k].2.delay = hvt;
                let v = m.judge_all(&[]).unwrap();
                assert_eq!(v[k].pooled_delay, want, "{} pooled with its hvt copy at {hvt}", m.cells[k].0);
                assert_eq!(gate_passes(&m), want.ok());
            }
        }
    }

    fn kit_cell(def: &CellDef) -> Cell {
        let (lib, h) = crate::liberty::typed::tests::kit();
        crate::liberty::read_cell(lib, h, def.kit_name).unwrap()
    }

    fn kit_constraints(def: &CellDef) -> Vec<Constraint> {
        let (lib, h) = crate::liberty::typed::tests::kit();
        cell_constraints(lib, h, def.kit_name).unwrap()
    }

    /// Every cell's written arcs, as the writer writes them, match the kit
    /// cell's timing_type and timing_sense (and, for the latch, `when`),
    /// read from the kit's Liberty.
    #[test]
    fn every_written_cell_matches_the_kits_arc_attributes() {
        let d = std::env::temp_dir().join(format!("irsmith-kitattr-all-{}", std::process::id()));
        for def in cells::all() {
            let ours = written_result(def, &synthetic_cell(def), &header(), &d.join(def.name)).unwrap();
            let m = arc_attribute_misses(def, &ours, &kit_cell(def), &[], &kit_constraints(def)).unwrap();
            assert!(m.is_empty(), "{}: {m:?}", def.name);
        }
        let _ = std::fs::remove_dir_all(&d);
    }

    /// The latch against the kit's dlxtp_1: a swapped timing_type, a wrong
    /// sense, a `when` the kit has not, an arc the kit has and we lack, each
    /// alone among the arcs that match, is a miss naming the arc; a
    /// constraint of a timing_type the kit has not is one too.
    #[test]
    fn latch_arc_attributes_against_the_kit_each_mismatch_named() {
        let def = cells::find("dlxtp_1").unwrap();
        let d = std::env::temp_dir().join(format!("irsmith-kitattr-{}", std::process::id()));
        let ours = written_result(def, &synthetic_cell(def), &header(), &d).unwrap();
        let kit = kit_cell(def);
        let kc = kit_constraints(def);
        assert!(arc_attribute_misses(def, &ours, &kit, &[], &kc).unwrap().is_empty());
        let q = ours.pins.iter().position(|p| p.name == "Q").unwrap();
        let edit = |f: &dyn Fn(&mut crate::liberty::cell::Pin)| -> Cell {
            let mut c = ours.clone();
            f(&mut c.pins[q]);
            c
        };
        let misses = |c: &Cell| arc_attribute_misses(def, c, &kit, &[], &kc).unwrap();
        let set = |pin: &'static str, f: &'static dyn Fn(&mut crate::liberty::cell::Timing)| move |p: &mut crate::liberty::cell::Pin| p.timing.iter_mut().filter(|g| g.related_pin == pin).for_each(f);
        // The two timing_types swapped: each arc named, and each kit arc
        // left without a counterpart.
        let swapped = edit(&|p| {
            set("D", &|g| g.timing_type = Some("rising_edge".into()))(p);
            set("GATE", &|g| g.timing_type = Some("combinational".into()))(p);
        });
        let m = misses(&swapped);
        assert!(m.iter().any(|x| x == "dlxtp_1 arc D: timing_type rising_edge where the kit's groups of D have combinational"), "{m:?}");
        assert!(m.iter().any(|x| x == "dlxtp_1 arc GATE: timing_type combinational where the kit's groups of GATE have rising_edge"), "{m:?}");
        assert!(m.iter().any(|x| x.starts_with("dlxtp_1 kit arc GATE rising_edge non_unate: our library has no")), "{m:?}");
        assert_eq!(m.len(), 4, "{m:?}");
        // One arc alone: GATE's timing_type, or no timing_type at all
        // (Liberty's default, combinational).
        let m = misses(&edit(&set("GATE", &|g| g.timing_type = None)));
        assert_eq!(m.len(), 2, "{m:?}");
        assert!(m[0].starts_with("dlxtp_1 arc GATE: timing_type combinational"), "{m:?}");
        // A wrong sense on D alone.
        let m = misses(&edit(&set("D", &|g| g.timing_sense = Some("negative_unate".into()))));
        assert_eq!(m[0], "dlxtp_1 arc D: timing_sense negative_unate where the kit's combinational groups of D have positive_unate");
        assert_eq!(m.len(), 2, "{m:?}");
        let m = misses(&edit(&set("GATE", &|g| g.timing_sense = None)));
        assert!(m[0].starts_with("dlxtp_1 arc GATE: timing_sense no timing_sense where"), "{m:?}");
        // A `when` the kit has not, on GATE alone: the sense and type match,
        // so it is the one miss.
        let m = misses(&edit(&set("GATE", &|g| g.when = Some("D".into()))));
        assert_eq!(m, vec!["dlxtp_1 arc GATE when D: when \"D\" where the kit's rising_edge non_unate group of GATE has \"none\"".to_string()]);
        // The same on the output internal_power.
        let m = misses(&edit(&|p| p.internal_power.iter_mut().filter(|g| g.related_pin.as_deref() == Some("D")).for_each(|g| g.when = Some("GATE".into()))));
        assert_eq!(m, vec!["dlxtp_1 output internal_power of D: when \"GATE\" where the kit's has \"none\"".to_string()]);
        // The GATE arc missing from ours.
        let m = misses(&edit(&|p| p.timing.retain(|g| g.related_pin != "GATE")));
        assert_eq!(m, vec!["dlxtp_1 kit arc GATE rising_edge non_unate: our library has no timing group of that related_pin, timing_type and timing_sense".to_string()]);
        // A constraint of ours the kit has not (setup on GATE's rise), the
        // others as the kit's.
        let mut oc = kc.clone();
        oc[0].timing_type = "setup_rising".into();
        let m = arc_attribute_misses(def, &ours, &kit, &oc, &kc).unwrap();
        assert_eq!(m, vec!["dlxtp_1 constraint on pin D related_pin GATE: timing_type setup_rising where the kit's constraints of that pin and related_pin are setup_falling, hold_falling".to_string()]);
        assert!(arc_attribute_misses(def, &ours, &kit, &kc, &kc).unwrap().is_empty());
        // A combinational cell's `when`s are its side vectors, not misses.
        let o21 = cells::find("o21ai_1").unwrap();
        let w = written_result(o21, &synthetic_cell(o21), &header(), &d.join("o21")).unwrap();
        assert!(w.pin("Y").unwrap().timing.iter().all(|g| g.when.is_some()));
        assert!(arc_attribute_misses(o21, &w, &kit_cell(o21), &[], &[]).unwrap().is_empty());
        // No output pin on either side is an error, not a pass.
        let mut none = ours.clone();
        none.pins.retain(|p| p.name != "Q");
        assert!(arc_attribute_misses(def, &none, &kit, &[], &kc).is_err());
        assert!(arc_attribute_misses(def, &ours, &none, &[], &kc).is_err());
        let _ = std::fs::remove_dir_all(&d);
    }

    /// The latch's tables against the kit's dlxtp_1: the timing groups are
    /// taken by (related_pin, timing_type, sense), the output power by
    /// related pin, the input-pin power of D and GATE (our vectors at either
    /// stored state) from the kit's one group of each pin; a kit GATE group
    /// of another timing_type is not taken.
    #[test]
    fn latch_tables_take_the_kit_group_of_their_timing_type() {
        let def = cells::find("dlxtp_1").unwrap();
        let d = std::env::temp_dir().join(format!("irsmith-kitlatch-{}", std::process::id()));
        let ours = written_result(def, &synthetic_cell(def), &header(), &d).unwrap();
        let kit = kit_cell(def);
        let q = kit.pin("Q").unwrap();
        let gate = q.timing.iter().find(|g| g.related_pin == "GATE").unwrap();
        assert_eq!(gate.timing_type.as_deref(), Some("rising_edge"));
        assert!(std::ptr::eq(kit_table(def, &kit, "cell_fall", "GATE").unwrap(), gate.cell_fall.as_ref().unwrap()));
        let dq = q.timing.iter().find(|g| g.related_pin == "D").unwrap();
        assert!(std::ptr::eq(kit_table(def, &kit, "rise_transition", "D").unwrap(), dq.rise_transition.as_ref().unwrap()));
        let holds: Vec<String> = def.holds().iter().map(|h| h.label()).collect();
        assert!(holds.contains(&"D when !GATE&!Q".to_string()) && holds.contains(&"D when !GATE&Q".to_string()), "{holds:?}");
        let kd = kit.pin("D").unwrap().internal_power[0].rise_power.as_ref().unwrap();
        for h in holds.iter().filter(|h| h.starts_with("D ")) {
            assert!(std::ptr::eq(kit_input_table(def, &kit, "input_rise_power", h).unwrap(), kd), "{h}");
        }
        let m = kit_medians(def, &ours, &kit, &[]).unwrap();
        assert_eq!(m.classes.len(), 8, "{:?}", m.classes);
        let mut other = kit.clone();
        let qi = other.pins.iter().position(|p| p.name == "Q").unwrap();
        other.pins[qi].timing.iter_mut().filter(|g| g.related_pin == "GATE").for_each(|g| g.timing_type = Some("falling_edge".into()));
        let e = kit_table(def, &other, "cell_rise", "GATE").unwrap_err();
        assert!(e.contains("0 timing groups of GATE with timing_type rising_edge and timing_sense non_unate, not one"), "{e}");
        assert!(kit_medians(def, &ours, &other, &[]).is_err());
        let _ = std::fs::remove_dir_all(&d);
    }

    /// A latch's constraints, written as Liberty text in the test: ours, the kit's.
    /// `scale(table, i, j)` multiplies the kit's value at each point of
    /// ours; `groups` picks which of our groups are written.
    fn constraint_lib(groups: &[(&str, &str, &str, [[f64; 3]; 3], Option<[[f64; 3]; 3]>)], mpw: Option<[f64; 3]>) -> Vec<Constraint> {
        let row = |r: &[f64; 3]| format!("\"{}, {}, {}\"", r[0], r[1], r[2]);
        let tab = |name: &str, v: &[[f64; 3]; 3]| format!("{name} (\"vio_3_3_1\") {{ index_1(\"0.01, 0.5, 1.5\"); index_2(\"0.01, 0.5, 1.5\"); values({}, {}, {}); }}", row(&v[0]), row(&v[1]), row(&v[2]));
        let mut d = String::new();
        for (pin, rel, tt, rise, fall) in groups {
            assert_eq!(*pin, "D");
            d.push_str(&format!("timing () {{ related_pin : \"{rel}\"; timing_type : \"{tt}\"; {} {} }}\n", tab("rise_constraint", rise), fall.map(|f| tab("fall_constraint", &f)).unwrap_or_default()));
        }
        let g = mpw.map(|v| format!("timing () {{ related_pin : \"GATE\"; timing_type : \"min_pulse_width\"; rise_constraint (\"constraint_3_0_1\") {{ index_1(\"0.01, 0.5, 1.5\"); values({}); }} }}", row(&v))).unwrap_or_default();
        let head = crate::liberty::typed::tests::HEADER.trim_end().strip_suffix('}').unwrap();
        let text = format!("{head}\n  lu_table_template (\"constraint_3_0_1\") {{ variable_1 : \"related_pin_transition\"; index_1(\"1, 2, 3\"); }}\n  cell (\"l\") {{ pin (\"D\") {{ direction : \"input\"; {d} }} pin (\"GATE\") {{ direction : \"input\"; {g} }} }}\n}}\n");
        let (lib, h) = crate::liberty::typed::parse_library(&text, "c.lib").unwrap();
        cell_constraints(&lib, &h, "l").unwrap()
    }

    const KS: [[f64; 3]; 3] = [[0.19, 0.28, 0.31], [0.11, 0.19, 0.22], [0.05, 0.13, 0.16]];
    const KH: [[f64; 3]; 3] = [[-0.18, -0.27, -0.30], [-0.085, -0.17, -0.20], [0.003, -0.084, -0.116]];

    fn times(k: [[f64; 3]; 3], e: [[f64; 3]; 3]) -> [[f64; 3]; 3] {
        let mut o = k;
        for i in 0..3 {
            for j in 0..3 {
                o[i][j] = k[i][j] * (1.0 + e[i][j]);
            }
        }
        o
    }

    /// Per constraint class the median over its table's points, neither
    /// the least nor the greatest, in either order of the errors; a class
    /// our library lacks is None (NOT-BUILT on a latch until the
    /// constraints are built), and the hvt copy's median beside ours.
    #[test]
    fn constraint_medians_are_medians_in_either_order_and_missing_is_not_built() {
        let kit = constraint_lib(&[("D", "GATE", "setup_falling", KS, Some(KS)), ("D", "GATE", "hold_falling", KH, Some(KH))], Some([0.18, 0.83, 2.5]));
        // Nine unequal errors 0.01 .. 0.09 (median 0.05, least 0.01,
        // greatest 0.09), and the same reversed.
        let e = [[0.01, 0.02, 0.03], [0.04, 0.05, 0.06], [0.07, 0.08, 0.09]];
        let mut r = e;
        r.reverse();
        for row in r.iter_mut() {
            row.reverse();
        }
        for errs in [e, r] {
            let ours = constraint_lib(&[("D", "GATE", "setup_falling", times(KS, errs), Some(times(KS, [[0.3; 3]; 3]))), ("D", "GATE", "hold_falling", times(KH, errs), None)], None);
            let m = constraint_medians(&ours, &kit, &kit).unwrap();
            let get = |c: &str| m.iter().find(|x| x.class == c).unwrap().clone();
            assert_eq!(m.iter().map(|x| x.class.as_str()).collect::<Vec<_>>(), ["setup_falling.rise_constraint", "setup_falling.fall_constraint", "hold_falling.rise_constraint", "hold_falling.fall_constraint", "min_pulse_width.rise_constraint"]);
            assert!((get("setup_falling.rise_constraint").ours.unwrap() - 0.05).abs() < 1e-9);
            assert!((get("hold_falling.rise_constraint").ours.unwrap() - 0.05).abs() < 1e-9);
            assert!((get("setup_falling.fall_constraint").ours.unwrap() - 0.3).abs() < 1e-9);
            assert_eq!(get("hold_falling.fall_constraint").ours, None, "not written by ours");
            assert_eq!(get("min_pulse_width.rise_constraint").ours, None);
            assert_eq!(get("setup_falling.rise_constraint").hvt, Some(0.0), "the hvt copy (here the kit's own tables)");
        }
        // Just inside and just past the specification's 25 % on a
        // constraint class.
        for (err, v) in [(0.2499, ClassVerdict::Pass), (0.2501, ClassVerdict::Miss)] {
            let ours = constraint_lib(&[("D", "GATE", "hold_falling", times(KH, [[err; 3]; 3]), Some(KH))], None);
            let m = constraint_medians(&ours, &[], &kit).unwrap();
            let c = m.iter().find(|x| x.class == "hold_falling.rise_constraint").unwrap();
            assert_eq!(class_verdict(&c.class, c.ours.unwrap(), f64::NAN, &[], false), v, "{err}");
            let f = m.iter().find(|x| x.class == "hold_falling.fall_constraint").unwrap();
            assert_eq!(class_verdict(&f.class, f.ours.unwrap(), f64::NAN, &[], false), ClassVerdict::Pass);
        }
        assert_eq!(missing_constraint_verdict(true, false), ClassVerdict::NotBuilt);
        assert!(ClassVerdict::NotBuilt.ok());
        assert_eq!(missing_constraint_verdict(true, true), ClassVerdict::Miss);
        assert_eq!(missing_constraint_verdict(false, false), ClassVerdict::Miss);
        // With the kit's own dlxtp_1 as ours, every class is there and 0.
        let def = cells::find("dlxtp_1").unwrap();
        let kc = kit_constraints(def);
        let m = constraint_medians(&kc, &kc, &kc).unwrap();
        assert_eq!(m.len(), 5);
        assert!(m.iter().all(|c| c.ours == Some(0.0)), "{m:?}");
    }

    /// Off the kit's grid: our points looked up in the kit's table; the
    /// axes must agree; a class the gate does not know, or two groups where
    /// one is wanted, is an error.
    #[test]
    fn constraint_medians_look_up_the_kit_and_refuse_what_they_cannot_compare() {
        let kit = constraint_lib(&[("D", "GATE", "setup_falling", KS, None)], Some([0.18, 0.83, 2.5]));
        // Ours 1-D at 0.25 ns (between the kit's first two points): the
        // kit's value there is the linear interpolation.
        let kt = kit[1].rise_constraint.as_ref().unwrap().clone();
        let at = 0.5 * (0.18e-9 + 0.83e-9) - 0.5 * (0.83e-9 - 0.18e-9) * (0.01 / 0.49);
        let ours = crate::table::Table::new(vec![0.25e-9], vec![], vec![vec![at * 1.1]]);
        assert!((constraint_median(&ours, &kt).unwrap() - 0.1).abs() < 1e-9);
        let two_d = crate::table::Table::new(vec![0.25e-9], vec![0.3e-9], vec![vec![at]]);
        assert!(constraint_median(&two_d, &kt).unwrap_err().contains("not the same variables"));
        // The kit with a class the gate does not know.
        let unknown = constraint_lib(&[("D", "GATE", "setup_rising", KS, None)], None);
        assert!(constraint_medians(&[], &[], &unknown).unwrap_err().contains("setup_rising rise_constraint is not a class the kit gate knows"));
        // Two kit groups of one class; two of ours of one kit group.
        let two = constraint_lib(&[("D", "GATE", "setup_falling", KS, None), ("D", "GATE", "setup_falling", KS, None)], None);
        assert!(constraint_medians(&[], &[], &two).unwrap_err().contains("the kit has two setup_falling.rise_constraint tables"));
        let e = constraint_medians(&two, &[], &kit).unwrap_err();
        assert!(e.contains("our library: 2 setup_falling groups on pin D related_pin GATE, not one"), "{e}");
        // Ours on another grid of the same variables is compared there.
        let mut shifted = kit.clone();
        let t = shifted[0].rise_constraint.as_mut().unwrap();
        *t = crate::table::Table::new(vec![0.25e-9], vec![0.25e-9], vec![vec![kit[0].rise_constraint.as_ref().unwrap().lookup(0.25e-9, 0.25e-9) * 1.2]]);
        let m = constraint_medians(&shifted, &[], &kit).unwrap();
        assert!((m[0].ours.unwrap() - 0.2).abs() < 1e-9, "{m:?}");
    }

    /// A latch's two decks of one point come back as one record set; the
    /// other cells' sets are left as they are, in the order they come.
    #[test]
    fn records_per_cell_merges_a_latchs_two_decks() {
        let r = |v: &[(&str, f64)]| v.iter().map(|(k, x)| (k.to_string(), *x)).collect::<crate::sim::records::Records>();
        let decks = vec![("dlxtp_1".to_string(), r(&[("D_1.0.0.cell_rise", 1.0)])), ("inv_4".to_string(), r(&[("A.0.0.cell_rise", 2.0)])), ("dlxtp_1".to_string(), r(&[("leak.s0", 3.0)]))];
        let m = records_per_cell(decks);
        assert_eq!(m.len(), 2);
        assert_eq!(m[0].0, "dlxtp_1");
        assert_eq!(m[0].1, r(&[("D_1.0.0.cell_rise", 1.0), ("leak.s0", 3.0)]));
        assert_eq!(m[1], ("inv_4".to_string(), r(&[("A.0.0.cell_rise", 2.0)])));
    }
}
