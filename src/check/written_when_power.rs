//! The values of a written input-pin internal_power group whose `when`
//! names no holding vector. The entries gate looks each holding vector's
//! input-pin power up by the vector its deck applied and saw the output
//! hold under (written_when.rs); a group whose written `when` holds in
//! none of those is looked up by no holding vector, and the `when` check
//! names it (a state finding, no value). Here its values are judged as
//! well: the gate's own input-pin power bench (the decks it runs for the
//! holding vectors, on the kit's transistor netlist: independent.rs
//! `input_power_bench`, independent_latch.rs `latch_input_power_bench`)
//! toggles the pin under the vector the written `when` names, and the
//! energy the supply delivers over each of the pin's edges (the
//! ground-side charge balance, as for a holding vector; where the output
//! follows the pin it holds the output's switching and the load's charge)
//! is compared with the written rise_power (the pin rising) and fall_power
//! (the pin falling) at each checked slew, under the specification's
//! energy limit ("Proof": 5 % or 1 fJ, crate::limits::ENERGY_LIMIT).
//!
//! A written `when` that names no one vector the bench can apply (not a
//! conjunction of pins, a pin the cell does not have, the toggling pin
//! itself, an input left unset), or in which the bench did not find the
//! cell before either edge of the pin's measured pulse, is a miss that
//! says why, with no value: the gate fails on it, it never passes.
use super::independent::{getter, input_power_bench, label, levels_with_output, out_level, read_level, records_of, state_name, supply_charge, Independent, Levels};
use super::written_when::{holds_in, levels_of};
use crate::cells::{CellDef, HoldSpec};
use crate::deck::hold_load;
use crate::liberty;
use crate::sim::characterise::Setup;
use crate::sim::ngspice::JobLabel;
use crate::sim::pool::Job;
use crate::sim::Records;
use crate::validate::compare::Limit;
use std::collections::BTreeMap;
use std::fmt::Write;

/// The input-pin groups of `cell` (pin, written `when`) whose `when` holds
/// in no vector under which the gate's decks saw that pin toggle with the
/// output held (`indep.pin_seen`); a `when` that cannot be evaluated on
/// those vectors holds in none.
pub fn unnamed_groups(def: &CellDef, cell: &liberty::Cell, indep: &Independent) -> Vec<(&'static str, Option<String>)> {
    let mut out = Vec::new();
    for pin in &def.inputs {
        let holding: Vec<&Levels> = indep.pin_seen.iter().filter(|s| s.pin == *pin && !s.moves).map(|s| &s.levels).collect();
        for g in cell.pin(pin).map(|p| p.internal_power.as_slice()).unwrap_or(&[]) {
            if !holding.iter().any(|l| holds_in(g.when.as_deref(), l) == Ok(true)) {
                out.push((*pin, g.when.clone()));
            }
        }
    }
    out
}

/// The vector the bench toggles a pin under, read from a written `when`.
#[derive(Clone, Debug, PartialEq)]
pub struct WhenVector {
    /// The bench's description of it: the side inputs at the `when`'s
    /// levels; for a latch, the level the deck starts the data at, or
    /// holds it at while the enable toggles (`stored`, what its enable
    /// pulse writes).
    pub spec: HoldSpec,
    /// A latch's enable while the data toggles: high when the `when` has it
    /// high (the latch open, the output following the data).
    pub enable_high: bool,
}

/// The vector of pin `pin` of `def` a written `when` names: every other
/// input at its level, the output at its level when named (for a
/// combinational cell it follows from the inputs; for a latch it is the
/// data's first level, low when not named). An error says why the `when`
/// names no one vector.
pub fn vector_of(def: &CellDef, pin: &str, when: Option<&str>) -> Result<WhenVector, String> {
    let pin = *def.inputs.iter().find(|p| **p == pin).ok_or_else(|| format!("cell {} has no input pin {pin}", def.name))?;
    let w = when.ok_or_else(|| format!("no `when`: it names no vector to toggle {pin} under"))?;
    let levels = levels_of(w).map_err(|e| format!("when \"{w}\": {}", e.lines().next().unwrap_or("cannot be read")))?;
    for (p, _) in &levels {
        if p == pin {
            return Err(format!("when \"{w}\" names {pin}, the pin that toggles"));
        }
        if !def.inputs.contains(&p.as_str()) && p != def.output {
            return Err(format!("when \"{w}\" names pin {p}, which cell {} does not have", def.name));
        }
    }
    let level = |p: &str| levels.iter().find(|(q, _)| q == p).map(|(_, b)| *b);
    let mut sides = Vec::new();
    for p in def.inputs.iter().filter(|p| **p != pin) {
        let b = level(p).ok_or_else(|| format!("when \"{w}\" leaves input {p} unset: it names no one vector to toggle {pin} under"))?;
        sides.push((*p, b));
    }
    let out = level(def.output);
    Ok(match &def.latch {
        Some(l) if pin == l.data_in => {
            let (en, q) = (level(l.enable).expect("every other input is set"), out.unwrap_or(false));
            WhenVector { spec: HoldSpec { pin, sides, out: q, stored: Some(q) }, enable_high: en }
        }
        Some(l) => {
            // The enable pulse writes the data's level; a `when` whose
            // output differs from it is not found before either edge.
            let d = level(l.data_in).expect("every other input is set");
            WhenVector { spec: HoldSpec { pin, sides, out: d, stored: Some(d) }, enable_high: false }
        }
        None => {
            let lo = out_level(def, pin, &sides, false);
            WhenVector { spec: HoldSpec { pin, sides, out: lo, stored: None }, enable_high: false }
        }
    })
}

/// The job label part of the bench under a written `when`.
pub fn when_part(v: &WhenVector) -> String {
    format!("independent input power under a written when, {}", v.spec.label())
}

/// The bench of `v` on `def` (the cell's kit-netlist setup).
pub fn when_job(setup: &Setup, def: &CellDef, v: &WhenVector) -> Job {
    let title = format!("{} input-pin power of {} toggling under {}, the vector of a written when that names no holding vector", def.name, v.spec.pin, v.spec.when().unwrap_or_default());
    let level = "read at each edge's ends (it may follow the pin)";
    let (deck, expected) = if def.latch.is_some() { super::independent::latch::latch_input_power_bench(setup, def, &v.spec, v.enable_high, &title, level) } else { input_power_bench(setup, def, &v.spec, &title, level) };
    Job { label: label(def, when_part(v)), deck, expected, staged: setup.staged() }
}

/// One measured edge of the pin's pulse.
#[derive(Clone, Debug, PartialEq)]
pub struct EdgeEnergy {
    pub slew: usize,
    pub rises: bool,
    /// The inputs the deck applied and the output read at the edge's start.
    pub before: Levels,
    /// The output moved over the edge's window.
    pub moved: bool,
    /// VDD times the charge the supply delivered over the window (J).
    pub energy: f64,
}

/// Each measured edge of the bench of `v`, at each checked slew, from its
/// records. A missing record, or an output at no rail at an edge's start
/// or end, is an error (the gate could not run).
pub fn when_energies(setup: &Setup, def: &CellDef, v: &WhenVector, by_job: &BTreeMap<JobLabel, Records>) -> Result<Vec<EdgeEnergy>, String> {
    let vdd = setup.cond.vdd;
    let grid = &setup.grids[def.name];
    let load = hold_load(grid);
    let part = when_part(v);
    let r = records_of(def, &part, by_job)?;
    let get = getter(def, &part, r);
    let (edges, applied) = match &def.latch {
        Some(l) => (super::independent::latch::hold_edge_order(l, &v.spec), super::independent::latch::hold_applied(setup, def, &v.spec, v.enable_high)?),
        None => (("inrise", "infall"), v.spec.sides.clone()),
    };
    let mut out = Vec::new();
    for i in super::independent::hold_check_slews(grid) {
        for edge in [edges.0, edges.1] {
            let key = format!("hold.{}.{i}.{edge}", v.spec.id());
            let (y0, y1) = (get(&format!("{key}.ybeg"))?, get(&format!("{key}.yend"))?);
            let (Some(b), Some(e)) = (read_level(y0, vdd), read_level(y1, vdd)) else {
                return Err(format!("cell {} {part}, slew point {i}, input {edge}: the output starts at {y0:.4} V and ends at {y1:.4} V, not both at a rail", def.name));
            };
            let energy = vdd * supply_charge(def, &get, &key, load, y0, y1)?;
            out.push(EdgeEnergy { slew: i, rises: edge == "inrise", before: levels_with_output(def, &applied, b), moved: b != e, energy });
        }
    }
    Ok(out)
}

/// One written value against the bench's energy.
#[derive(Clone, Debug, PartialEq)]
pub struct WhenPowerFinding {
    pub pin: String,
    /// The written `when`.
    pub when: Option<String>,
    /// rise_power or fall_power of the input pin's group.
    pub table: &'static str,
    pub slew: usize,
    pub liberty: Option<f64>,
    pub independent: f64,
    pub allowed: f64,
    pub pass: bool,
    /// What the bench did: the state before the edge, the output moving.
    pub what: String,
}

/// The written value `liberty` of `table` against the bench's `energy`
/// under `limit`: within when |liberty - energy| <= limit.allowed(energy);
/// a missing or non-finite value fails.
pub fn judge(pin: &str, when: Option<&str>, table: &'static str, slew: usize, liberty: Option<f64>, energy: f64, limit: Limit, what: String) -> WhenPowerFinding {
    let allowed = limit.allowed(energy);
    let pass = energy.is_finite() && liberty.is_some_and(|l| l.is_finite() && (l - energy).abs() <= allowed);
    WhenPowerFinding { pin: pin.to_string(), when: when.map(str::to_string), table, slew, liberty, independent: energy, allowed, pass, what }
}

/// The report line of a finding: "miss: <cell> <pin> <table>, when
/// \"<when>\", slew point <i>: Liberty .. vs independent .., error E
/// (allowed A, ratio R): what the bench did" (a pass begins "pass:").
pub fn finding_line(cell: &str, f: &WhenPowerFinding) -> String {
    let w = f.when.as_deref().map_or("(no when)".to_string(), |w| format!("\"{w}\""));
    let lib = f.liberty.map_or("none".to_string(), |v| format!("{v:.4e}"));
    let (error, ratio) = match f.liberty {
        Some(l) => ((l - f.independent).abs(), super::sim_gates::error_ratio((l - f.independent).abs(), f.allowed)),
        None => (f64::NAN, "none".to_string()),
    };
    let error = if error.is_finite() { format!("{error:.4e}") } else { "none".to_string() };
    format!("{}: {cell} {} {}, when {w}, slew point {}: Liberty {lib} vs independent {:.4e}, error {error} (allowed {:.4e}, ratio {ratio}): {}", if f.pass { "pass" } else { "miss" }, f.pin, f.table, f.slew, f.independent, f.allowed, f.what)
}

/// The written value of `table` of the group of `pin` with written `when`
/// at slew point `i` (its index_1).
fn written_value(cell: &liberty::Cell, pin: &str, when: Option<&str>, table: &str, i: usize) -> Option<f64> {
    let g = cell.pin(pin)?.internal_power.iter().find(|g| g.when.as_deref() == when)?;
    let t = if table == "rise_power" { g.rise_power.as_ref()? } else { g.fall_power.as_ref()? };
    t.values.get(i)?.first().copied()
}

/// The findings of one written group from its bench's edges: each edge's
/// energy against the written table of its direction, at its slew. When
/// the written `when` holds before neither edge of the pulse at a slew,
/// the bench did not toggle the pin under it: an error (a miss with no
/// value) naming the states it found.
pub fn judge_group(cell: &liberty::Cell, pin: &str, when: Option<&str>, edges: &[EdgeEnergy], output: &str, limit: Limit) -> Result<Vec<WhenPowerFinding>, String> {
    if edges.is_empty() {
        return Err("the bench measured no edge".into());
    }
    let mut slews: Vec<usize> = edges.iter().map(|e| e.slew).collect();
    slews.dedup();
    for i in &slews {
        let at: Vec<&EdgeEnergy> = edges.iter().filter(|e| e.slew == *i).collect();
        if !at.iter().any(|e| holds_in(when, &e.before) == Ok(true)) {
            let seen = at.iter().map(|e| state_name(&e.before)).collect::<Vec<_>>().join(" and ");
            return Err(format!("the bench did not toggle {pin} under it: at slew point {i} the cell was in {seen} before the pin's edges"));
        }
    }
    Ok(edges
        .iter()
        .map(|e| {
            let (table, dir) = if e.rises { ("rise_power", "rising") } else { ("fall_power", "falling") };
            let what = format!("{pin} {dir} from {}, {output} {}", state_name(&e.before), if e.moved { "following" } else { "held" });
            judge(pin, when, table, e.slew, written_value(cell, pin, when, table, e.slew), e.energy, limit, what)
        })
        .collect())
}

/// One cell of the entries gate: its definition, its written Liberty, its
/// kit-netlist setup and its independent values.
pub struct CellCase<'a> {
    pub def: &'a CellDef,
    pub cell: &'a liberty::Cell,
    pub setup: &'a Setup,
    pub indep: &'a Independent,
}

/// The entries gate's section on written input-pin groups that name no
/// holding vector: every such group of every cell, its bench run by `run`
/// (one call for all of them, none when there is none), each value judged
/// under `limit`. Returns (pass, report lines); a failed run or a missing
/// record is an error (the gate could not run).
pub fn when_power_section(cases: &[CellCase], limit: Limit, run: &mut dyn FnMut(Vec<Job>) -> Result<BTreeMap<JobLabel, Records>, String>) -> Result<(bool, String), String> {
    let mut planned = Vec::new();
    for (k, c) in cases.iter().enumerate() {
        for (pin, when) in unnamed_groups(c.def, c.cell, c.indep) {
            let v = vector_of(c.def, pin, when.as_deref());
            planned.push((k, pin, when, v));
        }
    }
    let mut report = String::new();
    let terms = crate::units::limit_terms(limit, crate::units::ENERGY);
    let head = format!(
        "input-pin power under written `when`s that name no holding vector: each such group's pin toggled under its `when` by the input-pin power bench, the supply's energy over each edge against the written rise_power/fall_power (specification's energy limit, {terms})"
    );
    // The limit as printed, read back against the one judged by.
    let mut limit_read = crate::readback::Readback::new("this section's heading");
    crate::readback::limit_terms(&mut limit_read, "input-pin power under written `when`s", "energy", &terms, limit)?;
    if !limit_read.pass() {
        report.push_str(&limit_read.report("the energy limit judged by"));
        return Ok((false, report));
    }
    if planned.is_empty() {
        let _ = writeln!(report, "PASS {head}: none (every written input-pin `when` holds in a vector the decks saw the output hold under)");
        return Ok((true, report));
    }
    let mut jobs: Vec<Job> = planned.iter().filter_map(|(k, _, _, v)| v.as_ref().ok().map(|v| when_job(cases[*k].setup, cases[*k].def, v))).collect();
    // Two written groups of one vector (a `when` written twice) share a bench.
    jobs.sort_by(|a, b| a.label.cmp(&b.label));
    jobs.dedup_by(|a, b| a.label == b.label);
    let by_job = if jobs.is_empty() { BTreeMap::new() } else { run(jobs)? };
    let mut lines = Vec::new();
    let (mut values, mut within, mut pass) = (0, 0, true);
    for (k, pin, when, v) in &planned {
        let c = &cases[*k];
        let w = when.as_deref().map_or("(no when)".to_string(), |w| format!("\"{w}\""));
        let judged = match v {
            Err(e) => Err(e.clone()),
            Ok(v) => judge_group(c.cell, pin, when.as_deref(), &when_energies(c.setup, c.def, v, &by_job)?, c.def.output, limit),
        };
        match judged {
            Err(e) => {
                pass = false;
                lines.push(format!("miss: {} {pin} rise_power and fall_power, when {w}: not simulated: {e}", c.def.name));
            }
            Ok(f) => {
                for x in &f {
                    values += 1;
                    within += usize::from(x.pass);
                    pass &= x.pass;
                    lines.push(finding_line(c.def.name, x));
                }
            }
        }
    }
    let _ = writeln!(report, "{} {head}: {} groups, {within} of {values} values within the limit", if pass { "PASS" } else { "MISS" }, planned.len());
    for l in lines {
        let _ = writeln!(report, "    {l}");
    }
    Ok((pass, report))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::independent::latch::tests::{records as latch_records, setup as latch_setup};
    use crate::check::sim_gates::tests::{distinct_result, written_and_read};
    use crate::limits::ENERGY_LIMIT;

    fn def(name: &str) -> &'static CellDef {
        crate::cells::find(name).unwrap()
    }

    /// What the gate's decks would give for `name` on a well-behaved run
    /// (their mock records), with the setup they ran on.
    fn seen(name: &str) -> (Setup, Independent) {
        let d = def(name);
        if d.latch.is_some() {
            let s = latch_setup();
            let ind = crate::check::independent::latch::latch_values(&s, d, &latch_records(&s)).unwrap();
            return (s, ind);
        }
        let s = crate::check::independent::tests::setup_for(name);
        let ind = crate::check::independent::independent_values(&s, d, &crate::check::independent::tests::records(&s)).unwrap();
        (s, ind)
    }

    /// The written Liberty of `name`, with the `when` of `pin`'s input-pin
    /// group written `from` rewritten `to` (no rewrite when `from` is empty).
    fn written(name: &str, pin: &str, from: &str, to: &str) -> liberty::Cell {
        let d = def(name);
        let mut cell = written_and_read(d, &distinct_result(d));
        if !from.is_empty() {
            let g = cell.pins.iter_mut().find(|p| p.name == pin).unwrap().internal_power.iter_mut().find(|g| g.when.as_deref() == Some(from)).unwrap_or_else(|| panic!("no {pin} when {from}"));
            g.when = Some(to.to_string());
        }
        cell
    }

    /// The specification's energy limit just past and just within, on
    /// each side of the bench's value and with each of its terms ruling
    /// (5 % of 100 fJ and of -100 fJ; 1 fJ at 5 fJ): ratio 1.001 is a
    /// miss, 0.999 a pass, and the line carries both as the planted-fault
    /// matcher reads them. A missing or non-finite written value is a miss
    /// with no ratio.
    #[test]
    fn written_value_just_past_and_just_within_the_energy_limit() {
        for (energy, allowed) in [(100e-15, 5e-15), (-100e-15, 5e-15), (5e-15, 1e-15)] {
            assert!((ENERGY_LIMIT.allowed(energy) - allowed).abs() < 1e-27, "{energy:e}");
            for side in [1.0, -1.0] {
                for (k, pass, ratio) in [(1.001, false, "1.001"), (0.999, true, "0.999")] {
                    let lib = energy + side * k * allowed;
                    let f = judge("D", Some("GATE&Q"), "rise_power", 0, Some(lib), energy, ENERGY_LIMIT, "D rising from GATE&!Q, Q following".into());
                    assert_eq!(f.pass, pass, "{energy:e} {side} {k}");
                    let l = finding_line("dlxtp_1", &f);
                    let start = if pass { "pass: dlxtp_1 D rise_power, when \"GATE&Q\", slew point 0: " } else { "miss: dlxtp_1 D rise_power, when \"GATE&Q\", slew point 0: " };
                    assert!(l.starts_with(start), "{l}");
                    assert!(l.contains(&format!("(allowed {allowed:.4e}, ratio {ratio}): D rising from GATE&!Q, Q following")), "{l}");
                }
            }
        }
        for lib in [None, Some(f64::NAN), Some(f64::INFINITY)] {
            let f = judge("D", Some("GATE&Q"), "fall_power", 2, lib, 5e-15, ENERGY_LIMIT, String::new());
            assert!(!f.pass, "{lib:?}");
        }
        let l = finding_line("dlxtp_1", &judge("D", Some("GATE&Q"), "fall_power", 2, None, 5e-15, ENERGY_LIMIT, "x".into()));
        assert!(l.starts_with("miss: dlxtp_1 D fall_power, when \"GATE&Q\", slew point 2: Liberty none vs independent 5.0000e-15, error none (allowed 1.0000e-15, ratio none)"), "{l}");
    }

    /// The vector a written `when` names: the latch's data under an open
    /// enable starts at the output's level with the enable kept high; the
    /// enable's vector holds the data at its level; a combinational cell's
    /// sides as written. A `when` that cannot be read, that is no
    /// conjunction, names a pin the cell does not have or the toggling pin,
    /// leaves an input unset, or is missing names no vector: an error.
    #[test]
    fn a_written_when_names_one_vector_or_an_error() {
        let d = def("dlxtp_1");
        let v = vector_of(d, "D", Some("GATE&Q")).unwrap();
        assert!(v.enable_high);
        assert_eq!((v.spec.sides.clone(), v.spec.stored, v.spec.label()), (vec![("GATE", true)], Some(true), "D when GATE&Q".to_string()));
        let v = vector_of(d, "D", Some("GATE&!Q")).unwrap();
        assert!(v.enable_high && v.spec.stored == Some(false));
        let v = vector_of(d, "D", Some("!GATE&Q")).unwrap();
        assert!(!v.enable_high && v.spec.stored == Some(true));
        let v = vector_of(d, "GATE", Some("!D&Q")).unwrap();
        assert!(!v.enable_high && v.spec.stored == Some(false) && v.spec.sides == vec![("D", false)]);
        let v = vector_of(def("o21ai_1"), "A1", Some("!A2&B1")).unwrap();
        assert_eq!((v.spec.sides.clone(), v.spec.stored), (vec![("A2", false), ("B1", true)], None));
        for (pin, when, why) in [
            ("D", Some("GATE&&Q"), "cannot read"),
            ("D", Some("GATE|Q"), "not a conjunction"),
            ("D", Some("CLK&Q"), "names pin CLK, which cell dlxtp_1 does not have"),
            ("D", Some("D&GATE"), "names D, the pin that toggles"),
            ("D", Some("Q"), "leaves input GATE unset"),
            ("D", None, "no `when`"),
            ("CLK", Some("GATE"), "has no input pin CLK"),
        ] {
            let e = vector_of(d, pin, when).unwrap_err();
            assert!(e.contains(why), "{when:?}: {e}");
        }
    }

    /// On a library as written, every input-pin group's `when` holds in a
    /// holding vector the decks saw: none is left to this check, for the
    /// latch and for combinational cells. The planted `when` (D's hidden
    /// power at a stored 1 written "GATE&Q") is the one group left.
    #[test]
    fn a_written_library_leaves_no_group_and_the_open_enable_leaves_one() {
        for name in ["dlxtp_1", "o21ai_1", "nand3_1", "mux2i_1", "xnor2_1", "inv_4"] {
            let (_, ind) = seen(name);
            assert_eq!(unnamed_groups(def(name), &written(name, "", "", ""), &ind), vec![], "{name}");
        }
        let (_, ind) = seen("dlxtp_1");
        let cell = written("dlxtp_1", "D", "!GATE&Q", "GATE&Q");
        assert_eq!(unnamed_groups(def("dlxtp_1"), &cell, &ind), vec![("D", Some("GATE&Q".to_string()))]);
        let cell = written("o21ai_1", "A1", "A2&B1", "!A2&B1");
        assert_eq!(unnamed_groups(def("o21ai_1"), &cell, &seen("o21ai_1").1), vec![("A1", Some("!A2&B1".to_string()))]);
    }

    /// The bench under "GATE&Q" is the latch's input-pin power bench with
    /// the enable kept high after its rise and the data starting at 1
    /// (falling first); a combinational cell's holds the sides at the
    /// written levels.
    #[test]
    fn the_bench_toggles_the_pin_under_the_written_vector() {
        let s = latch_setup();
        let d = def("dlxtp_1");
        let j = when_job(&s, d, &vector_of(d, "D", Some("GATE&Q")).unwrap());
        assert_eq!(j.label.part, "independent input power under a written when, D when GATE&Q");
        assert!(j.deck.contains("alter @vgate[pwl] = [ 0.000000e0 0.000000e0 2.000000e-11 0.000000e0 4.000000e-11 1.800000e0 ]\n"), "{}", j.deck);
        assert!(j.deck.contains("alter @vd[pwl] = [ 0.000000e0 1.800000e0 "));
        assert!(j.deck.contains("echo IRS hold.D_1_q1.0.infall.qgnd $&qgnd_1") && j.deck.contains("echo IRS hold.D_1_q1.0.inrise.qgnd $&qgnd_2"));
        assert!(j.deck.contains("The enable stays high;") && !j.deck.contains("down at") && !j.deck.contains("written by an enable pulse"), "{}", j.deck);
        assert!(j.deck.starts_with("* irsmith independent check deck: dlxtp_1 input-pin power of D toggling under GATE&Q, the vector of a written when"), "{}", j.deck);
        let s = crate::check::independent::tests::setup_for("o21ai_1");
        let o = def("o21ai_1");
        let j = when_job(&s, o, &vector_of(o, "A1", Some("!A2&B1")).unwrap());
        assert!(j.deck.contains("va2 a2 0 dc 0.000000e0\n") && j.deck.contains("vb1 b1 0 dc 1.800000e0\n"), "{}", j.deck);
    }

    /// Records a run of the benches in `jobs` would give: the output at
    /// `levels(key)` at each edge's ends, each edge's ground-side charge
    /// `qgnd` and each input source's charge 0.2 fC.
    fn mock_run(s: &Setup, jobs: Vec<Job>, qgnd: f64, levels: &dyn Fn(&str) -> (bool, bool)) -> BTreeMap<JobLabel, Records> {
        let vdd = s.cond.vdd;
        let lvl = |b: bool| if b { vdd } else { 0.0 };
        jobs.into_iter()
            .map(|j| {
                let r: Records = j
                    .expected
                    .iter()
                    .map(|name| {
                        let (key, last) = name.rsplit_once('.').unwrap();
                        let (b, e) = levels(key);
                        let v = match last {
                            "qgnd" => qgnd,
                            "ybeg" => lvl(b),
                            "yend" => lvl(e),
                            "ymin" => 0.0,
                            "ymax" => vdd,
                            "qsup" => -1e-14,
                            _ => 0.2e-15,
                        };
                        (name.clone(), v)
                    })
                    .collect();
                (j.label, r)
            })
            .collect()
    }

    /// D toggling with the enable high from a stored 1: the output falls
    /// with D's fall and rises with its rise.
    fn follows(key: &str) -> (bool, bool) {
        if key.ends_with("infall") {
            (true, false)
        } else {
            (false, true)
        }
    }

    /// The planted `when`: the bench runs once, each edge's energy is the
    /// charge balance with the output's switching in it, and the written
    /// hidden-power values (a few fJ) miss by more than the limit, each line
    /// naming cell, pin, table, `when` and slew point with its ratio. The
    /// clean library runs no bench and passes.
    #[test]
    fn the_open_enable_when_is_caught_by_its_values() {
        let (s, ind) = seen("dlxtp_1");
        let d = def("dlxtp_1");
        let clean = written("dlxtp_1", "", "", "");
        let calls = std::cell::Cell::new(0);
        let mut run = |jobs: Vec<Job>| -> Result<BTreeMap<JobLabel, Records>, String> {
            calls.set(calls.get() + 1);
            Ok(mock_run(&s, jobs, 5e-15, &follows))
        };
        let (ok, r) = when_power_section(&[CellCase { def: d, cell: &clean, setup: &s, indep: &ind }], ENERGY_LIMIT, &mut run).unwrap();
        assert!(ok && r.starts_with("PASS ") && r.contains(": none ("), "{r}");
        assert_eq!(calls.get(), 0);
        let cell = written("dlxtp_1", "D", "!GATE&Q", "GATE&Q");
        let (ok, r) = when_power_section(&[CellCase { def: d, cell: &cell, setup: &s, indep: &ind }], ENERGY_LIMIT, &mut run).unwrap();
        assert!(!ok && r.starts_with("MISS "), "{r}");
        assert_eq!(calls.get(), 1);
        assert!(r.contains(": 1 groups, 0 of 6 values within the limit"), "{r}");
        // Q_vpwr = Q_gnd + C dV + the two inputs' 0.2 fC each.
        let (vdd, c) = (s.cond.vdd, hold_load(&s.grids["dlxtp_1"]));
        let fall = vdd * (5e-15 - c * vdd + 0.4e-15);
        let rise = vdd * (5e-15 + c * vdd + 0.4e-15);
        let lines: Vec<&str> = r.lines().map(str::trim_start).collect();
        let line = lines.iter().find(|l| l.starts_with("miss: dlxtp_1 D fall_power, when \"GATE&Q\", slew point 0: ")).unwrap_or_else(|| panic!("{r}"));
        assert!(line.contains(&format!("vs independent {fall:.4e}")) && line.ends_with("D falling from GATE&Q, Q following"), "{line}");
        let line = lines.iter().find(|l| l.starts_with("miss: dlxtp_1 D rise_power, when \"GATE&Q\", slew point 0: ")).unwrap_or_else(|| panic!("{r}"));
        assert!(line.contains(&format!("vs independent {rise:.4e}")) && line.ends_with("D rising from GATE&!Q, Q following"), "{line}");
        let ratio: f64 = line.split("ratio ").nth(1).unwrap().split(')').next().unwrap().parse().unwrap();
        assert!(ratio > 1.0, "{line}");
    }

    /// One value just past the limit among a group's six fails alone;
    /// all six at the written values pass; the bench finding the cell in no
    /// state of the `when` before either edge is a miss with no value.
    #[test]
    fn one_value_past_among_many_and_a_state_not_reached() {
        let d = def("dlxtp_1");
        let cell = written("dlxtp_1", "D", "!GATE&Q", "GATE&Q");
        let lv = |q: bool| vec![("GATE".to_string(), true), ("Q".to_string(), q)];
        let edges = |bump: Option<(usize, bool)>| -> Vec<EdgeEnergy> {
            let mut v = Vec::new();
            for i in 0..3 {
                for rises in [false, true] {
                    let table = if rises { "rise_power" } else { "fall_power" };
                    let w = written_value(&cell, "D", Some("GATE&Q"), table, i).unwrap();
                    let e = if bump == Some((i, rises)) { w - 1.001 * ENERGY_LIMIT.allowed(w) } else { w };
                    v.push(EdgeEnergy { slew: i, rises, before: lv(!rises), moved: true, energy: e });
                }
            }
            v
        };
        let f = judge_group(&cell, "D", Some("GATE&Q"), &edges(None), d.output, ENERGY_LIMIT).unwrap();
        assert!(f.len() == 6 && f.iter().all(|x| x.pass), "{f:?}");
        for bump in [(0, true), (2, false)] {
            let f = judge_group(&cell, "D", Some("GATE&Q"), &edges(Some(bump)), d.output, ENERGY_LIMIT).unwrap();
            let bad: Vec<(usize, &str)> = f.iter().filter(|x| !x.pass).map(|x| (x.slew, x.table)).collect();
            assert_eq!(bad, vec![(bump.0, if bump.1 { "rise_power" } else { "fall_power" })]);
        }
        // The output never at 1 before an edge: "GATE&Q" held before neither.
        let mut e = edges(None);
        for x in e.iter_mut() {
            x.before = lv(false);
        }
        let err = judge_group(&cell, "D", Some("GATE&Q"), &e, d.output, ENERGY_LIMIT).unwrap_err();
        assert!(err.contains("did not toggle D under it: at slew point 0 the cell was in GATE&!Q and GATE&!Q"), "{err}");
        assert!(judge_group(&cell, "D", Some("GATE&Q"), &[], d.output, ENERGY_LIMIT).is_err());
    }

    /// A written `when` the bench cannot apply is a miss with no value and
    /// runs nothing: unreadable, a pin the cell does not have, an input
    /// left unset. A missing record, an output at no rail, and a failed
    /// run stop the section (the gate cannot run).
    #[test]
    fn garbled_when_or_records_never_pass() {
        let (s, ind) = seen("dlxtp_1");
        let d = def("dlxtp_1");
        let (so, indo) = seen("o21ai_1");
        // o21ai_1 A1 written "B1&Y": A2 unset, and Y high with B1 high
        // holds A1 in none of the vectors the decks saw it held under.
        for (name, pin, from, to, why) in [
            ("dlxtp_1", "D", "!GATE&Q", "GATE&&Q", "not simulated: when \"GATE&&Q\": cannot read"),
            ("dlxtp_1", "D", "!GATE&Q", "CLK&Q", "names pin CLK, which cell dlxtp_1 does not have"),
            ("o21ai_1", "A1", "A2&B1", "B1&Y", "leaves input A2 unset"),
        ] {
            let cell = written(name, pin, from, to);
            let (setup, indep) = if name == "dlxtp_1" { (&s, &ind) } else { (&so, &indo) };
            let mut run = |_: Vec<Job>| -> Result<BTreeMap<JobLabel, Records>, String> { panic!("no bench for {to}") };
            let (ok, r) = when_power_section(&[CellCase { def: def(name), cell: &cell, setup, indep }], ENERGY_LIMIT, &mut run).unwrap();
            assert!(!ok, "{r}");
            let line = r.lines().map(str::trim_start).find(|l| l.starts_with(&format!("miss: {name} {pin} rise_power and fall_power, when \"{to}\": "))).unwrap_or_else(|| panic!("{r}"));
            assert!(line.contains(why) && !line.contains("ratio"), "{line}");
        }
        let cell = written("dlxtp_1", "D", "!GATE&Q", "GATE&Q");
        let section = |run: &mut dyn FnMut(Vec<Job>) -> Result<BTreeMap<JobLabel, Records>, String>| when_power_section(&[CellCase { def: d, cell: &cell, setup: &s, indep: &ind }], ENERGY_LIMIT, run);
        let e = section(&mut |_| Err("ngspice exit status 1".into())).unwrap_err();
        assert!(e.contains("ngspice exit status 1"), "{e}");
        let e = section(&mut |jobs| {
            let mut by = mock_run(&s, jobs, 5e-15, &follows);
            by.values_mut().next().unwrap().remove("hold.D_1_q1.3.inrise.qgnd");
            Ok(by)
        })
        .unwrap_err();
        assert!(e.contains("hold.D_1_q1.3.inrise.qgnd missing"), "{e}");
        let e = section(&mut |jobs| {
            let mut by = mock_run(&s, jobs, 5e-15, &follows);
            by.values_mut().next().unwrap().insert("hold.D_1_q1.6.infall.yend".into(), 0.9);
            Ok(by)
        })
        .unwrap_err();
        assert!(e.contains("slew point 6, input infall: the output starts at 1.8000 V and ends at 0.9000 V, not both at a rail"), "{e}");
        assert!(section(&mut |_| Ok(BTreeMap::new())).unwrap_err().contains("no records of the 'independent input power under a written when, D when GATE&Q' job"));
    }
}
