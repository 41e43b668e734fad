//! The latch's written min_pulse_width against decks of its own
//! (decks/check_latch_mpw.sp, on the kit's transistor netlist as the rest
//! of the entries gate), as STA reads the value: the least width, between
//! its 50 % points, of a full-swing pulse on the enable (rising and falling
//! ramps of the table's slew, each reaching VDD and 0) at which the latch
//! still takes the data, the greater over the data's two edges. The
//! narrowest full-swing pulse is one full ramp wide at these thresholds (a
//! triangle that touches VDD: the floor); a written value below it names a
//! pulse that never reaches VDD.
//!
//! For each slew of the written table and each edge of the data: the old
//! value is written by an enable pulse, the data moves to the new value
//! (fast edge) while the enable is low, then a full-swing pulse of the
//! written width; the latch took the data when the output ends within the
//! kit's violation_delay_degrade_pct of VDD of the new value, MPW_HOLD after
//! the pulse. The written width must take both edges, and a pulse MPW_STEP
//! narrower must miss at least one of them (the value is the greater of
//! the two edges' least widths). Where the written value is the floor
//! (within FLOOR_REL) there is no narrower full-swing pulse, and within the
//! step above it none the step narrower: it must take both edges.
use super::{latch_of, latch_sources, pwl, window, DataEdge, FAST, SETTLE, SETUP_TMAX, T_WRITE};
use crate::cells::{CellDef, Latch};
use crate::check::independent::{cell_deck, dut_ports, label, read_level, records_of, getter, SETTLED, TRAN_OPTIONS};
use crate::deck::template::fill;
use crate::deck::{hold_load, num, ramp_time, Conditions};
use crate::sim::characterise::Setup;
use crate::sim::ngspice::JobLabel;
use crate::sim::pool::Job;
use crate::sim::Records;
use std::collections::BTreeMap;

pub const LATCH_MPW: &str = include_str!("../../decks/check_latch_mpw.sp");

/// How much narrower the second pulse is (s): the specification's
/// absolute delay limit. The product's search closes its bracket at
/// 0.5 ps (sim::constraint's RESOLUTION) and writes its upper end, so the
/// pulse 0.5 ps under a written value already misses there; 2 ps is four
/// of those steps, room for what this deck does another way (the old value
/// written by an enable pulse rather than held from an operating point, a
/// longer hold before the output is read) to move the boundary.
pub const MPW_STEP: f64 = 2e-12;
/// A written value within this fraction of the floor is the floor (the
/// Liberty text keeps about seven digits).
pub const FLOOR_REL: f64 = 1e-6;
/// The time after the pulse's end at which the output is read: several
/// times the latch's GATE->Q delay at the smallest load (under 0.3 ns at
/// nominal); a value taken near the boundary resolves within it, and one
/// not resolved counts as not taken.
pub const MPW_HOLD: f64 = 2e-9;
/// A plateau shorter than this is drawn as the triangle that touches VDD
/// (two PWL times closer than about 1e-15 s do not survive the deck's
/// numbers).
const MIN_PLATEAU: f64 = 5e-15;

/// The written min_pulse_width of the enable: widths (s) at the enable's
/// slews (s), and the written violation_delay_degrade_pct.
#[derive(Clone, Debug, PartialEq)]
pub struct MpwTable {
    pub slews: Vec<f64>,
    pub widths: Vec<f64>,
    pub degrade_pct: Option<f64>,
}

/// The min_pulse_width group of the enable in a library, read by its
/// template (liberty::constraint): exactly one group with a rise_constraint
/// over the related pin's transition alone. A missing or garbled group, or
/// one on another template, is an error: the check cannot run.
pub fn read_mpw(lib: &crate::liberty::Group, header: &crate::liberty::Header, cell: &str, l: &Latch) -> Result<MpwTable, String> {
    let at = format!("cell {cell} pin {} min_pulse_width", l.enable);
    let cons = crate::liberty::constraint::cell_constraints(lib, header, cell).map_err(|e| format!("{at}: {e}"))?;
    let groups: Vec<_> = cons.iter().filter(|c| c.pin == l.enable && c.timing_type == "min_pulse_width").collect();
    let g = match groups.as_slice() {
        [g] => *g,
        [] => return Err(format!("{at}: no such group in the written library")),
        _ => return Err(format!("{at}: {} such groups, expected one", groups.len())),
    };
    if g.related_pin != l.enable {
        return Err(format!("{at}: related_pin {}, not {}", g.related_pin, l.enable));
    }
    let t = g.rise_constraint.as_ref().ok_or_else(|| format!("{at}: no rise_constraint"))?;
    if t.index_1.is_empty() || !t.index_2.is_empty() || t.values.iter().any(|r| r.len() != 1) {
        return Err(format!("{at}: rise_constraint is not a table over related_pin_transition alone"));
    }
    let widths: Vec<f64> = t.values.iter().map(|r| r[0]).collect();
    if let Some(w) = widths.iter().find(|w| !w.is_finite()) {
        return Err(format!("{at}: value {w} is not a number"));
    }
    Ok(MpwTable { slews: t.index_1.clone(), widths, degrade_pct: g.violation_delay_degrade_pct })
}

/// The kit cell's violation_delay_degrade_pct on the enable's
/// min_pulse_width group, read from the kit's Liberty at run time.
pub fn kit_degrade_pct(kit_lib: &crate::liberty::Group, header: &crate::liberty::Header, cell: &CellDef) -> Result<f64, String> {
    let l = latch_of(cell);
    let cons = crate::liberty::constraint::cell_constraints(kit_lib, header, cell.kit_name).map_err(|e| e.to_string())?;
    cons.iter()
        .find(|c| c.pin == l.enable && c.timing_type == "min_pulse_width")
        .and_then(|c| c.violation_delay_degrade_pct)
        .ok_or_else(|| format!("kit cell {}: no min_pulse_width group with violation_delay_degrade_pct on pin {}", cell.kit_name, l.enable))
}

/// The narrowest full-swing pulse at `slew` (s, 50 % to 50 %): rising and
/// falling ramps of the full length with no plateau.
pub fn floor_width(slew: f64, c: &Conditions) -> f64 {
    ramp_time(slew, c) * (2.0 - (c.input_threshold_pct_rise + c.input_threshold_pct_fall) / 100.0)
}

/// Where a written width sits against the floor.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Against {
    /// Narrower than any full-swing pulse: nothing to simulate.
    BelowFloor,
    /// The floor itself: only the written width is simulated.
    Floor,
    /// Above the floor by less than the step: there is no full-swing pulse
    /// the step narrower, so only the written width is simulated (a value
    /// within the step of the boundary passes here as it does elsewhere).
    NearFloor,
    /// Wider: the written width and the one the step narrower.
    Above { narrower: f64 },
}

pub fn against_floor(w: f64, floor: f64) -> Against {
    if (w - floor).abs() <= FLOOR_REL * floor {
        Against::Floor
    } else if w < floor {
        Against::BelowFloor
    } else if w - MPW_STEP < floor {
        Against::NearFloor
    } else {
        Against::Above { narrower: w - MPW_STEP }
    }
}

/// One simulated pulse: slew point, data edge, written or narrower, width.
#[derive(Clone, Debug, PartialEq)]
pub struct MpwProbe {
    pub i: usize,
    pub edge: DataEdge,
    pub narrower: bool,
    pub width: f64,
}

impl MpwProbe {
    pub fn key(&self) -> String {
        format!("mpw.{}.{}.{}", self.i, self.edge.name(), if self.narrower { "narrower" } else { "written" })
    }
}

/// The pulses of slew point `i`: each data edge at the written width, and
/// at the narrower one where there is one; none below the floor.
pub fn probes_of(t: &MpwTable, i: usize, c: &Conditions) -> Vec<MpwProbe> {
    let (w, floor) = (t.widths[i], floor_width(t.slews[i], c));
    let widths: Vec<(bool, f64)> = match against_floor(w, floor) {
        Against::BelowFloor => vec![],
        Against::Floor | Against::NearFloor => vec![(false, w)],
        Against::Above { narrower } => vec![(false, w), (true, narrower)],
    };
    let mut out = Vec::new();
    for edge in [DataEdge::Rise, DataEdge::Fall] {
        for (narrower, width) in &widths {
            out.push(MpwProbe { i, edge, narrower: *narrower, width: *width });
        }
    }
    out
}

/// The job label part of slew point i's deck.
pub fn mpw_part(i: usize) -> String {
    format!("independent min_pulse_width slew {i}")
}

/// The waveforms of one probe: the enable's and the data's PWL points, the
/// time just before the pulse and the end of the tran.
fn probe_waves(p: &MpwProbe, slew: f64, load: f64, c: &Conditions) -> (Vec<(f64, f64)>, Vec<(f64, f64)>, f64, f64) {
    let vdd = c.vdd;
    let tr = ramp_time(slew, c);
    let (old, new) = if p.edge == DataEdge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
    // The old value written by an enable pulse, then the data moves.
    let t_w = T_WRITE + FAST + window(FAST, load);
    let td = t_w + FAST + SETTLE;
    let ps = td + FAST + SETTLE;
    let plateau = p.width - floor_width(slew, c);
    let mut en = vec![(0.0, 0.0), (T_WRITE, 0.0), (T_WRITE + FAST, vdd), (t_w, vdd), (t_w + FAST, 0.0), (ps, 0.0), (ps + tr, vdd)];
    let end = if plateau >= MIN_PLATEAU {
        en.extend([(ps + tr + plateau, vdd), (ps + 2.0 * tr + plateau, 0.0)]);
        ps + 2.0 * tr + plateau
    } else {
        en.push((ps + 2.0 * tr, 0.0));
        ps + 2.0 * tr
    };
    let data = vec![(0.0, old), (td, old), (td + FAST, new)];
    (en, data, ps, end + MPW_HOLD)
}

/// The deck of slew point i: one tran per probe.
fn mpw_deck(setup: &Setup, cell: &CellDef, slew: f64, probes: &[MpwProbe], pct: f64) -> (String, Vec<String>) {
    let l = latch_of(cell);
    let c = &setup.cond;
    let load = hold_load(&setup.grids[cell.name]);
    let out = cell.output.to_lowercase();
    let tr = ramp_time(slew, c);
    let mut body = String::new();
    let mut expected = Vec::new();
    for p in probes {
        let (en, data, t_old, tstop) = probe_waves(p, slew, load, c);
        let sequence = format!(
            "{d} at its old value while an enable pulse writes it, {d} to the new value at {} s (fast edge), then the enable pulse from {} s, full swing: ramps of {} s up and down; the output is read at {} s.",
            num(data[1].0),
            num(t_old),
            num(tr),
            num(tstop - 1e-12),
            d = l.data_in
        );
        body.push_str(&fill(
            LATCH_MPW,
            &[
                ("ENABLE", l.enable.to_string()),
                ("I", p.i.to_string()),
                ("SLEW", num(slew)),
                ("TR", num(tr)),
                ("DATA", l.data_in.to_string()),
                ("EDGE", if p.edge == DataEdge::Rise { "rising" } else { "falling" }.to_string()),
                ("TAG", if p.narrower { "narrower" } else { "written" }.to_string()),
                ("W", num(p.width)),
                ("SEQUENCE", sequence),
                ("OUTPUT", out.clone()),
                ("PCT", num(pct)),
                ("EN_LC", l.enable.to_lowercase()),
                ("DATA_LC", l.data_in.to_lowercase()),
                ("EN_PWL", pwl(&en)),
                ("DATA_PWL", pwl(&data)),
                ("TSTEP", num((tr / 100.0).min(1e-12))),
                ("TSTOP", num(tstop)),
                ("TMAX", num(SETUP_TMAX)),
                ("T_OLD", num(t_old)),
                ("T_LAST", num(tstop - 1e-12)),
                ("KEY", p.key()),
            ],
        ));
        expected.push(format!("{}.qold", p.key()));
        expected.push(format!("{}.qend", p.key()));
    }
    let instances = format!("Xdut {} {}\ncload {out} 0 {}", dut_ports(cell, ""), cell.name, num(load));
    let deck = cell_deck(
        setup,
        cell,
        &format!("{} min_pulse_width of {} at slew {} s: full-swing pulses", cell.name, l.enable, num(slew)),
        "PWL sources, Gear integration; the old value written by an enable pulse, the data moved while the enable is low, then one full-swing enable pulse; the output read after it.",
        TRAN_OPTIONS,
        &instances,
        &latch_sources(l),
        &body,
    );
    (deck, expected)
}

/// The verdict of one slew point.
#[derive(Clone, Debug, PartialEq)]
pub struct MpwFinding {
    pub i: usize,
    pub slew: f64,
    pub written: f64,
    pub floor: f64,
    pub pass: bool,
    /// What was simulated and seen (pass) or why it fails.
    pub reason: String,
}

/// Whether the output `q` shows the new value of `edge`: within `pct` % of
/// VDD of it.
pub fn took(q: f64, edge: DataEdge, vdd: f64, pct: f64) -> bool {
    let new = if edge == DataEdge::Rise { vdd } else { 0.0 };
    (q - new).abs() <= pct / 100.0 * vdd
}

/// The verdict of slew point i from the records of its probes (`got`: key
/// -> (output before the pulse, output at the end)). Each deck's output
/// before the pulse must be at the old value (else an error: the deck did
/// not set up its state).
pub fn judge_slew(t: &MpwTable, i: usize, c: &Conditions, pct: f64, got: &dyn Fn(&MpwProbe) -> Result<(f64, f64), String>) -> Result<MpwFinding, String> {
    let (w, slew) = (t.widths[i], t.slews[i]);
    let floor = floor_width(slew, c);
    let vdd = c.vdd;
    let took_at = |narrower: bool| -> Result<Vec<(DataEdge, bool, f64)>, String> {
        let mut v = Vec::new();
        for p in probes_of(t, i, c).into_iter().filter(|p| p.narrower == narrower) {
            let (q0, q1) = got(&p)?;
            let old = p.edge == DataEdge::Fall;
            if read_level(q0, vdd) != Some(old) {
                return Err(format!("min_pulse_width deck at slew point {i}, data {}: the output is {q0:.4} V before the pulse, not the old value {} within {SETTLED} of VDD", p.edge.name(), u8::from(old)));
            }
            v.push((p.edge, took(q1, p.edge, vdd, pct), q1));
        }
        Ok(v)
    };
    let shown = |v: &[(DataEdge, bool, f64)]| v.iter().map(|(e, ok, q)| format!("data {} {} (Q {q:.3} V)", e.name(), if *ok { "taken" } else { "not taken" })).collect::<Vec<_>>().join(", ");
    let f = |pass: bool, reason: String| Ok(MpwFinding { i, slew, written: w, floor, pass, reason });
    match against_floor(w, floor) {
        Against::BelowFloor => f(false, format!("the written {w:.4e} s is narrower than the narrowest full-swing pulse at this slew ({floor:.4e} s, one full ramp): a pulse of that width never reaches VDD")),
        Against::Floor => {
            let at = took_at(false)?;
            let ok = at.iter().all(|x| x.1);
            f(ok, format!("the written value is the floor (one full ramp, {floor:.4e} s; there is no narrower full-swing pulse): {}", shown(&at)))
        }
        Against::NearFloor => {
            let at = took_at(false)?;
            let ok = at.iter().all(|x| x.1);
            f(ok, format!("the written value is within the step of the floor (one full ramp, {floor:.4e} s; there is no full-swing pulse the step narrower): {}", shown(&at)))
        }
        Against::Above { narrower } => {
            let at = took_at(false)?;
            let below = took_at(true)?;
            if !at.iter().all(|x| x.1) {
                f(false, format!("too small: at the written {w:.4e} s {}", shown(&at)))
            } else if below.iter().all(|x| x.1) {
                f(false, format!("too large: at {narrower:.4e} s (the step narrower) {}", shown(&below)))
            } else {
                f(true, format!("at the written {w:.4e} s {}; at {narrower:.4e} s {}", shown(&at), shown(&below)))
            }
        }
    }
}

/// The written min_pulse_width of a latch against its decks: one finding
/// per slew of the written table, and one for a written
/// violation_delay_degrade_pct that is not the kit's (`kit_pct`, the one
/// judged by). A missing or garbled group, or a failed run, is an error.
/// `run` runs the jobs and gives their records by label.
pub fn mpw_check(setup: &Setup, cell: &CellDef, lib: &crate::liberty::Group, header: &crate::liberty::Header, kit_pct: f64, run: &mut dyn FnMut(Vec<Job>) -> Result<BTreeMap<JobLabel, Records>, String>) -> Result<Vec<MpwFinding>, String> {
    let l = latch_of(cell);
    let t = read_mpw(lib, header, cell.name, l)?;
    let c = &setup.cond;
    let mut jobs = Vec::new();
    for i in 0..t.slews.len() {
        let probes = probes_of(&t, i, c);
        if probes.is_empty() {
            continue;
        }
        let (deck, expected) = mpw_deck(setup, cell, t.slews[i], &probes, kit_pct);
        jobs.push(Job { label: label(cell, mpw_part(i)), deck, expected, staged: setup.staged() });
    }
    let by = if jobs.is_empty() { BTreeMap::new() } else { run(jobs)? };
    let mut out = Vec::new();
    for i in 0..t.slews.len() {
        let part = mpw_part(i);
        let got = |p: &MpwProbe| -> Result<(f64, f64), String> {
            let r = records_of(cell, &part, &by)?;
            let get = getter(cell, &part, r);
            Ok((get(&format!("{}.qold", p.key()))?, get(&format!("{}.qend", p.key()))?))
        };
        out.push(judge_slew(&t, i, c, kit_pct, &got)?);
    }
    if t.degrade_pct != Some(kit_pct) {
        out.push(MpwFinding { i: t.slews.len(), slew: f64::NAN, written: f64::NAN, floor: f64::NAN, pass: false, reason: format!("the written violation_delay_degrade_pct is {:?}, the kit's {kit_pct}", t.degrade_pct) });
    }
    Ok(out)
}

/// The waveform levels a probe's deck applies, for the tests: the data's
/// level at the end, the enable's before and after the pulse.
#[cfg(test)]
fn applied(p: &MpwProbe, slew: f64, c: &Conditions) -> Result<(bool, bool), String> {
    let (en, data, t_old, tstop) = probe_waves(p, slew, 1e-15, c);
    let d = super::held_level(&data, t_old, tstop, c.vdd, "data")?;
    let g = super::held_level(&en, tstop - MPW_HOLD, tstop, c.vdd, "enable")?;
    Ok((d, g))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse_library;

    fn cond() -> Conditions {
        crate::check::independent::latch::tests::setup().cond
    }

    /// The 50 %-to-50 % width of a PWL pulse (the first rise through 50 %
    /// to the following fall through it), and its peak.
    fn width_of(en: &[(f64, f64)], from: f64, vdd: f64) -> (f64, f64) {
        let pts: Vec<(f64, f64)> = en.iter().copied().filter(|(t, _)| *t >= from).collect();
        let cross = |rising: bool| -> f64 {
            for w in pts.windows(2) {
                let ((t0, v0), (t1, v1)) = (w[0], w[1]);
                let h = 0.5 * vdd;
                if (rising && v0 < h && v1 >= h) || (!rising && v0 > h && v1 <= h) {
                    return t0 + (h - v0) / (v1 - v0) * (t1 - t0);
                }
            }
            panic!("no crossing")
        };
        (cross(false) - cross(true), pts.iter().map(|p| p.1).fold(0.0, f64::max))
    }

    /// The pulse drawn is full swing and as wide as asked, the floor a
    /// triangle that touches VDD; the floor is one full ramp at 50 %
    /// thresholds (slew / 0.6 for 20-80 % slews).
    #[test]
    fn pulses_are_full_swing_and_as_wide_as_written() {
        let c = cond();
        let vdd = c.vdd;
        for slew in [0.01e-9, 0.5e-9, 1.5e-9] {
            let floor = floor_width(slew, &c);
            assert!((floor - slew / 0.6).abs() < 1e-9 * floor, "{floor:e}");
            for w in [floor, floor + 1e-12, floor + 100e-12] {
                for edge in [DataEdge::Rise, DataEdge::Fall] {
                    let p = MpwProbe { i: 0, edge, narrower: false, width: w };
                    let (en, _, t_old, _) = probe_waves(&p, slew, 1e-15, &c);
                    let (got, peak) = width_of(&en, t_old, vdd);
                    assert!((got - w).abs() < 1e-6 * w, "{slew:e} {w:e}: {got:e}");
                    assert_eq!(peak, vdd);
                    assert_eq!(applied(&p, slew, &c).unwrap(), (edge == DataEdge::Rise, false), "the data at its new value, the enable low after the pulse");
                }
            }
        }
    }

    /// The latch tests' library header with a one-variable template over
    /// the related pin's transition, and one over the constrained pin's.
    fn head() -> String {
        format!(
            "{}    lu_table_template (\"constraint_3_0_1\") {{\n        variable_1 : \"related_pin_transition\";\n        index_1(\"1, 2, 3\");\n    }}\n    lu_table_template (\"by_data\") {{\n        variable_1 : \"constrained_pin_transition\";\n        index_1(\"1, 2, 3\");\n    }}\n",
            crate::check::independent::latch::tests::LIB_HEAD
        )
    }

    /// A library holding dlxtp_1's enable with `groups` as its timing.
    fn lib(groups: &str) -> String {
        format!("{}    cell (\"dlxtp_1\") {{\n        pin (\"GATE\") {{\n            direction : \"input\";\n{groups}        }}\n    }}\n}}\n", head())
    }

    fn mpw_group(tmpl: &str, values: &str) -> String {
        format!("            timing () {{\n                related_pin : \"GATE\";\n                related_output_pin : \"Q\";\n                timing_type : min_pulse_width;\n                violation_delay_degrade_pct : 10;\n                rise_constraint (\"{tmpl}\") {{\n                    index_1(\"0.01, 0.5, 1.5\");\n                    values(\"{values}\");\n                }}\n            }}\n")
    }

    fn read(text: &str) -> Result<MpwTable, String> {
        let (g, h) = parse_library(text, "t").map_err(|e| e.to_string())?;
        read_mpw(&g, &h, "dlxtp_1", latch_of(crate::cells::find("dlxtp_1").unwrap()))
    }

    /// Read by its template: the rise_constraint over the related pin's
    /// transition, in seconds.
    #[test]
    fn written_mpw_is_read_by_its_template() {
        let t = read(&lib(&mpw_group("constraint_3_0_1", "0.096, 0.159, 0.182"))).unwrap();
        assert_eq!(t.slews.len(), 3);
        assert!((t.slews[2] - 1.5e-9).abs() < 1e-21 && (t.widths[1] - 0.159e-9).abs() < 1e-21);
        assert_eq!(t.degrade_pct, Some(10.0));
    }

    /// Missing or garbled: an error, never a pass (the gate could not run).
    #[test]
    fn a_missing_or_garbled_group_is_an_error() {
        let g = mpw_group("constraint_3_0_1", "0.096, 0.159, 0.182");
        for (text, what) in [
            (lib(""), "no such group"),
            (lib(&format!("{g}{g}")), "2 such groups"),
            (lib(&g.replace("0.096, 0.159, 0.182", "0.096, 0.159")), "values has 2 entries for an index_1 of 3"),
            (lib(&g.replace("0.096, 0.159, 0.182", "0.096, x, 0.182")), "values"),
            (lib(&g.replace("constraint_3_0_1", "nope")), "`nope` is not defined"),
            (lib(&g.replace("constraint_3_0_1", "by_data")), "not a table over related_pin_transition alone"),
            (lib(&g.replace("rise_constraint", "fall_constraint")), "no rise_constraint"),
        ] {
            let e = read(&text).unwrap_err();
            assert!(e.contains(what), "{what}: {e}");
        }
    }

    /// A mock of the decks: the output at the end is the new value when the
    /// width is at or above the edge's least width at that slew.
    fn mock(least: &dyn Fn(usize, DataEdge) -> f64, vdd: f64) -> impl Fn(&MpwProbe) -> Result<(f64, f64), String> + '_ {
        move |p: &MpwProbe| {
            let (old, new) = if p.edge == DataEdge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
            Ok((old, if p.width >= least(p.i, p.edge) { new } else { old }))
        }
    }

    fn table(widths: [f64; 3]) -> MpwTable {
        MpwTable { slews: vec![0.01e-9, 0.5e-9, 1.5e-9], widths: widths.to_vec(), degrade_pct: Some(10.0) }
    }

    /// Least widths of the mock: the rise edge needs more than the fall at
    /// the fast slew, the fall more at the others (the greater edge is
    /// written), each above the floor.
    fn least(i: usize, e: DataEdge) -> f64 {
        let c = cond();
        let floor = floor_width([0.01e-9, 0.5e-9, 1.5e-9][i], &c);
        match (i, e) {
            (0, DataEdge::Rise) => 96.0e-12,
            (0, DataEdge::Fall) => 45.0e-12,
            (_, DataEdge::Rise) => floor + 20e-12,
            (_, DataEdge::Fall) => floor + 35e-12,
        }
    }

    fn judge_all(t: &MpwTable, least: &dyn Fn(usize, DataEdge) -> f64) -> Vec<MpwFinding> {
        let c = cond();
        let m = mock(least, c.vdd);
        (0..3).map(|i| judge_slew(t, i, &c, 10.0, &m).unwrap()).collect()
    }

    fn right() -> [f64; 3] {
        let c = cond();
        [96.0e-12, floor_width(0.5e-9, &c) + 35e-12, floor_width(1.5e-9, &c) + 35e-12]
    }

    #[test]
    fn the_least_width_of_the_greater_edge_passes() {
        let f = judge_all(&table(right()), &least);
        assert!(f.iter().all(|x| x.pass), "{f:#?}");
        // 1 ps over the least: the narrower (2 ps less) misses an edge.
        let mut w = right();
        w[1] += 1e-12;
        assert!(judge_all(&table(w), &least).iter().all(|x| x.pass));
    }

    /// Just too small at one slew of three: that slew alone fails, on the
    /// edge that is not taken; the greater edge decides (written as the
    /// smaller edge's least width, it fails).
    #[test]
    fn just_too_small_fails_that_slew_alone() {
        for (i, by) in [(0usize, 0.1e-12), (2, 0.1e-12), (1, 35e-12 - 20e-12)] {
            let mut w = right();
            w[i] -= by;
            let f = judge_all(&table(w), &least);
            let bad: Vec<usize> = f.iter().filter(|x| !x.pass).map(|x| x.i).collect();
            assert_eq!(bad, vec![i], "{f:#?}");
            assert!(f[i].reason.starts_with("too small: at the written") && f[i].reason.contains("not taken"), "{}", f[i].reason);
        }
    }

    /// Just too large (the narrower pulse takes both edges): more than the
    /// step above the least fails that slew alone; less than the step
    /// above passes.
    #[test]
    fn just_too_large_fails_that_slew_alone() {
        for i in 0..3 {
            let mut w = right();
            w[i] += MPW_STEP + 0.1e-12;
            let f = judge_all(&table(w), &least);
            let bad: Vec<usize> = f.iter().filter(|x| !x.pass).map(|x| x.i).collect();
            assert_eq!(bad, vec![i], "{f:#?}");
            assert!(f[i].reason.starts_with("too large: at") && f[i].reason.contains("data rise taken") && f[i].reason.contains("data fall taken"), "{}", f[i].reason);
            let mut w = right();
            w[i] += MPW_STEP - 0.1e-12;
            assert!(judge_all(&table(w), &least).iter().all(|x| x.pass));
        }
    }

    /// The floor: no narrower pulse; the written floor passes when both
    /// edges take it and fails when one does not. A value just under the
    /// floor (beyond FLOOR_REL) names no full-swing pulse and fails with no
    /// run; within FLOOR_REL it is the floor. Today's values (96, 159 and
    /// 182 ps, the pulses below VDD) fail at the two slow slews.
    #[test]
    fn the_floor_and_below_it() {
        let c = cond();
        let floors: Vec<f64> = [0.01e-9, 0.5e-9, 1.5e-9].iter().map(|s| floor_width(*s, &c)).collect();
        let at_floor = |i: usize, e: DataEdge| if i == 1 { floors[1] * (1.0 - 1e-3) } else { least(i, e) };
        let mut w = right();
        w[1] = floors[1] * (1.0 + 0.5 * FLOOR_REL);
        let f = judge_all(&table(w), &at_floor);
        assert!(f.iter().all(|x| x.pass), "{f:#?}");
        assert!(f[1].reason.starts_with("the written value is the floor"), "{}", f[1].reason);
        assert_eq!(probes_of(&table(w), 1, &c).len(), 2, "both edges at the written width, no narrower");
        // The floor not taken by one edge.
        let f = judge_all(&table(w), &|i, e| if i == 1 && e == DataEdge::Fall { floors[1] * 1.01 } else { at_floor(i, e) });
        assert!(!f[1].pass && f[1].reason.contains("data fall not taken"), "{}", f[1].reason);
        // Just under the floor: no full-swing pulse, no probe.
        w[1] = floors[1] * (1.0 - 2.0 * FLOOR_REL);
        assert!(probes_of(&table(w), 1, &c).is_empty());
        let f = judge_all(&table(w), &at_floor);
        assert_eq!(f.iter().filter(|x| !x.pass).map(|x| x.i).collect::<Vec<_>>(), vec![1]);
        assert!(f[1].reason.contains("narrower than the narrowest full-swing pulse"), "{}", f[1].reason);
        // Above the floor by less than the step: no full-swing pulse the
        // step narrower; the written width must take both edges. By the
        // step or more: the narrower pulse is judged.
        w[1] = floors[1] + MPW_STEP - 0.1e-12;
        assert!(probes_of(&table(w), 1, &c).iter().all(|p| !p.narrower));
        let f = judge_all(&table(w), &at_floor);
        assert!(f[1].pass && f[1].reason.starts_with("the written value is within the step of the floor"), "{}", f[1].reason);
        let f = judge_all(&table(w), &|i, e| if i == 1 && e == DataEdge::Rise { w[1] + 0.1e-12 } else { at_floor(i, e) });
        assert!(!f[1].pass && f[1].reason.contains("data rise not taken"), "{}", f[1].reason);
        w[1] = floors[1] + MPW_STEP + 0.1e-12;
        assert_eq!(probes_of(&table(w), 1, &c).iter().filter(|p| p.narrower).count(), 2);
        let f = judge_all(&table(w), &at_floor);
        assert!(!f[1].pass && f[1].reason.starts_with("too large"), "{}", f[1].reason);
        let today = table([96.05e-12, 158.8e-12, 182.3e-12]);
        let f = judge_all(&today, &least);
        assert_eq!(f.iter().filter(|x| !x.pass).map(|x| x.i).collect::<Vec<_>>(), vec![1, 2]);
    }

    /// The output before the pulse must be at the old value: else the deck
    /// did not write it, an error.
    #[test]
    fn a_deck_that_did_not_write_the_old_value_is_an_error() {
        let c = cond();
        let t = table(right());
        let e = judge_slew(&t, 0, &c, 10.0, &|p: &MpwProbe| Ok((if p.edge == DataEdge::Rise { 0.9 } else { c.vdd }, 0.0))).unwrap_err();
        assert!(e.contains("before the pulse, not the old value 0"), "{e}");
        let e = judge_slew(&t, 0, &c, 10.0, &|_: &MpwProbe| Err("record missing".to_string())).unwrap_err();
        assert_eq!(e, "record missing");
    }

    /// Taken: within the percentage of VDD of the new value, both edges,
    /// just inside and just past.
    #[test]
    fn taken_is_within_the_percentage_of_the_new_value() {
        let vdd = 1.8;
        assert!(took(vdd * (1.0 - 0.099), DataEdge::Rise, vdd, 10.0) && !took(vdd * (1.0 - 0.101), DataEdge::Rise, vdd, 10.0));
        assert!(took(vdd * 0.099, DataEdge::Fall, vdd, 10.0) && !took(vdd * 0.101, DataEdge::Fall, vdd, 10.0));
    }

    /// The check on a library: one deck per slew with a probe, the mock's
    /// records; a written percentage other than the kit's is a miss.
    #[test]
    fn mpw_check_runs_a_deck_per_slew_and_reads_the_records() {
        let s = crate::check::independent::latch::tests::setup();
        let cell = latch_cell();
        let c = s.cond.clone();
        let w = right();
        let text = lib(&mpw_group("constraint_3_0_1", &w.iter().map(|x| format!("{}", x * 1e9)).collect::<Vec<_>>().join(", ")));
        let (g, h) = parse_library(&text, "t").unwrap();
        let calls = std::cell::Cell::new(0);
        let mut run = |jobs: Vec<Job>| -> Result<BTreeMap<JobLabel, Records>, String> {
            calls.set(calls.get() + 1);
            let t = table(w);
            let m = mock(&least, c.vdd);
            let mut by = BTreeMap::new();
            for j in jobs {
                assert!(j.deck.contains("method=gear") && !j.deck.contains(" pulse("));
                let i: usize = j.label.part.rsplit(' ').next().unwrap().parse().unwrap();
                let mut r = Records::new();
                for p in probes_of(&t, i, &c) {
                    let (a, b) = m(&p).unwrap();
                    r.insert(format!("{}.qold", p.key()), a);
                    r.insert(format!("{}.qend", p.key()), b);
                }
                assert_eq!(r.keys().cloned().collect::<std::collections::BTreeSet<_>>(), j.expected.iter().cloned().collect());
                by.insert(j.label, r);
            }
            Ok(by)
        };
        let f = mpw_check(&s, cell, &g, &h, 10.0, &mut run).unwrap();
        assert_eq!(calls.get(), 1);
        assert_eq!(f.len(), 3);
        assert!(f.iter().all(|x| x.pass), "{f:#?}");
        let f = mpw_check(&s, cell, &g, &h, 20.0, &mut run).unwrap();
        assert_eq!(f.len(), 4);
        assert!(!f[3].pass && f[3].reason.contains("violation_delay_degrade_pct"), "{f:#?}");
        // A failed run fails the check.
        assert_eq!(mpw_check(&s, cell, &g, &h, 10.0, &mut |_| Err("ngspice failed".into())).unwrap_err(), "ngspice failed");
    }

    fn latch_cell() -> &'static CellDef {
        crate::cells::find("dlxtp_1").unwrap()
    }
}
