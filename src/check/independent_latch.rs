//! Independent measurements of a transparent latch's Liberty entries
//! (dlxtp_1), each made another way than the cell deck's latch blocks
//! (decks/latch_edge_point.sp, latch_hold_point.sp, latch_leakage.sp), on
//! the kit's own transistor netlist as the rest of the entries gate.
//!
//! - The data arc (D -> Q with the enable held high): the combinational
//!   arc's decks (PWL input, Gear, crossing times, ground-side energy, the
//!   full cycle's supply energy, the sense from the DC end points), the
//!   enable held high as a side input.
//! - The enable's rising_edge arc: PWL sources; the stored value is written
//!   by an enable pulse (the cell deck starts from a transparent operating
//!   point); the output falls first and rises second (the cell deck rises
//!   first); delays and slews from `when` crossings, energies from the
//!   ground-side charge balance. Its sense is non_unate because both output
//!   edges followed a rising enable, each checked settled at its level.
//! - Input-pin power: the data toggling with the latch closed (the hidden
//!   power) and the enable toggling with the output held, each at either
//!   stored state written by an enable pulse; the enable rises before it
//!   falls (the cell deck closes it first). Each edge's energy by the
//!   ground-side balance, and the supply's energy over the whole pulse
//!   against the written rise_power + fall_power.
//! - Capacitances: the AC sweep and the constant-current charge, the data
//!   pin with the enable high, the enable with the data high.
//! - Leakage of each of the six states by a transient that holds it: an
//!   enable pulse writes the stored value, the inputs go to the state and
//!   the ground-side current is averaged over a late window of the hold;
//!   the output at the end must still be the state's.
//! - The setup time against the written setup_falling constraint
//!   (`setup_check`): the latest data edge whose value is still captured
//!   when the enable falls.
use super::{arc_items, arc_seen, cap_items, cell_deck, dut_ports, edge_items, edge_seen, finish, getter, hold_items, hold_part, input_charge_lines, label, levels_with_output, read_level, records_of, state_name, timing_deck, timing_part, CapOutput, Independent, Item, LeakItem, SETTLED, TRAN_OPTIONS};
use crate::cells::{ArcKind, CellDef, HoldSpec, Latch};
use crate::deck::template::fill;
use crate::deck::{hold_load, num, ramp_time};
use crate::sim::characterise::Setup;
use crate::sim::ngspice::JobLabel;
use crate::sim::pool::Job;
use crate::sim::Records;
use std::collections::BTreeMap;

/// The written min_pulse_width against full-swing pulses of its own decks.
#[path = "independent_mpw.rs"]
pub mod mpw;

pub const LATCH_EDGE: &str = include_str!("../../decks/check_latch_edge.sp");
pub const LATCH_HOLD: &str = include_str!("../../decks/check_latch_hold.sp");
pub const LATCH_LEAK: &str = include_str!("../../decks/check_latch_leak.sp");

/// Ramp (0-100 %) of the edges that are not measured: the write pulse, the
/// data's edges in the enable's arc, the enable's closing edges.
pub const FAST: f64 = 20e-12;
/// Time after an edge that is not measured before the next one.
pub const SETTLE: f64 = 0.5e-9;
/// The first edge of every latch deck here (the write pulse's rise).
pub const T_WRITE: f64 = 20e-12;
/// The leakage transients hold each state this long and average the
/// ground-side current over the last LEAK_WINDOW of it: by 5 us the mean
/// was within 0.2 % of the operating point's (LATCH_LEAK_OPTIONS).
pub const LEAK_HOLD: f64 = 20e-6;
pub const LEAK_WINDOW: f64 = 10e-6;

/// The leakage transients' options: the leakage operating points' (gmin
/// 1e-18 S, LEAK_OPTIONS) with Gear integration. The trapezoidal rule rang
/// on the hold's long time steps: on dlxtp_1 !D&GATE&!Q the ground current
/// swung by 0.5 uA and its 10 us mean came out negative; with Gear the
/// mean over 1-2 us, 5-6 us and 19-20 us of the hold was 0.4529, 0.4486
/// and 0.4479 nA against the operating point's 0.4479 nA (ngspice runs of
/// that state's deck).
pub const LATCH_LEAK_OPTIONS: &str = "gmin=1e-18 abstol=1e-17 reltol=1e-5 vntol=1e-8 method=gear";

/// The time an output edge gets to settle after a ramp of `tr` into `load`:
/// 5 ns plus 60 ns per pF, as the combinational decks here.
fn window(tr: f64, load: f64) -> f64 {
    tr + 5e-9 + 60e-9 / 1e-12 * load
}

/// A PWL source's points `t v t v ...`.
fn pwl(points: &[(f64, f64)]) -> String {
    points.iter().map(|(t, v)| format!("{} {}", num(*t), num(*v))).collect::<Vec<_>>().join(" ")
}

/// The value of a PWL source at `t`, as ngspice interpolates it (the first
/// value before the first point, the last after the last).
pub fn pwl_at(points: &[(f64, f64)], t: f64) -> f64 {
    let Some(k) = points.iter().position(|(tp, _)| *tp > t) else { return points.last().map_or(0.0, |p| p.1) };
    if k == 0 {
        return points[0].1;
    }
    let ((t0, v0), (t1, v1)) = (points[k - 1], points[k]);
    v0 + (v1 - v0) * (t - t0) / (t1 - t0)
}

/// The level a PWL source applies at `t`: a rail, else None.
pub fn pwl_level(points: &[(f64, f64)], t: f64, vdd: f64) -> Option<bool> {
    read_level(pwl_at(points, t), vdd)
}

/// The level a PWL source holds over [from, to] (at both ends, and at
/// every point of it between): an error naming `what` when it moves or is
/// at no rail.
fn held_level(points: &[(f64, f64)], from: f64, to: f64, vdd: f64, what: &str) -> Result<bool, String> {
    let at = |t: f64| pwl_level(points, t, vdd);
    let l = at(from).ok_or_else(|| format!("{what} is at no rail at {from:e} s"))?;
    let inner = points.iter().filter(|(t, _)| *t > from && *t < to).map(|(t, _)| *t);
    if std::iter::once(to).chain(inner).any(|t| at(t) != Some(l)) {
        return Err(format!("{what} does not hold one level from {from:e} to {to:e} s"));
    }
    Ok(l)
}

fn latch_of(cell: &CellDef) -> &Latch {
    cell.latch.as_ref().expect("a latch")
}

/// The PWL sources of a latch deck (their points are set per tran), and
/// the instance with its output loaded by `load` (None: unloaded).
fn latch_sources(l: &Latch) -> String {
    let (d, g) = (l.data_in.to_lowercase(), l.enable.to_lowercase());
    format!("v{d} {d} 0 pwl(0 0 1 0)\nv{g} {g} 0 pwl(0 0 1 0)")
}

/// The waveforms of the enable's rising_edge deck at grid point (i, j):
/// the enable's and the data's PWL points, the two measured windows (the
/// output's fall from t1, its rise from t2), the write pulse's end and the
/// enable's ramp.
struct EdgeWaves {
    en: Vec<(f64, f64)>,
    data: Vec<(f64, f64)>,
    t1: f64,
    t1_end: f64,
    t2: f64,
    t2_end: f64,
    t_w: f64,
    tr: f64,
}

fn edge_waves(setup: &Setup, cell: &CellDef, i: usize, j: usize) -> EdgeWaves {
    let grid = &setup.grids[cell.name];
    let vdd = setup.cond.vdd;
    let (slew, load) = (grid.slews[i], grid.loads[j]);
    let tr = ramp_time(slew, &setup.cond);
    let w = window(tr, load);
    // Write 1: the enable up, the output rises and settles, down.
    let t_w = T_WRITE + FAST + window(FAST, load);
    let td1 = t_w + FAST + SETTLE;
    let t1 = td1 + FAST + SETTLE;
    let t1_end = t1 + w;
    let td2 = t1_end + FAST + SETTLE;
    let t2 = td2 + FAST + SETTLE;
    let t2_end = t2 + w;
    let en = vec![(0.0, 0.0), (T_WRITE, 0.0), (T_WRITE + FAST, vdd), (t_w, vdd), (t_w + FAST, 0.0), (t1, 0.0), (t1 + tr, vdd), (t1_end, vdd), (t1_end + FAST, 0.0), (t2, 0.0), (t2 + tr, vdd)];
    let data = vec![(0.0, vdd), (td1, vdd), (td1 + FAST, 0.0), (td2, 0.0), (td2 + FAST, vdd)];
    EdgeWaves { en, data, t1, t1_end, t2, t2_end, t_w, tr }
}

/// The enable's rising_edge arc: at each check point one tran (write 1,
/// output falls on the enable's first measured rise, rises on its second).
fn edge_deck(setup: &Setup, cell: &CellDef, arc_id: &str) -> (String, Vec<String>) {
    let l = latch_of(cell);
    let c = &setup.cond;
    let grid = &setup.grids[cell.name];
    let vdd = c.vdd;
    let pct = |p: f64| num(vdd * p / 100.0);
    let out = cell.output.to_lowercase();
    let mut body = String::new();
    let mut expected = Vec::new();
    for (i, j) in super::check_points(grid) {
        let (slew, load) = (grid.slews[i], grid.loads[j]);
        let EdgeWaves { en, data, t1, t1_end, t2, t2_end, t_w, tr } = edge_waves(setup, cell, i, j);
        let (en, data) = (pwl(&en), pwl(&data));
        let key_f = format!("{arc_id}.{i}.{j}.outfall");
        let key_r = format!("{arc_id}.{i}.{j}.outrise");
        let mut qin = input_charge_lines(cell, &key_f, t1, t1_end, "_f", &mut expected);
        qin.push_str(&input_charge_lines(cell, &key_r, t2, t2_end, "_r", &mut expected));
        body.push_str(&fill(
            LATCH_EDGE,
            &[
                ("ARC", l.enable.to_string()),
                ("I", i.to_string()),
                ("J", j.to_string()),
                ("SLEW", num(slew)),
                ("LOAD", num(load)),
                ("ENABLE", l.enable.to_string()),
                ("DATA", l.data_in.to_string()),
                ("OUTPUT", out.clone()),
                ("EN_LC", l.enable.to_lowercase()),
                ("DATA_LC", l.data_in.to_lowercase()),
                ("EN_PWL", en),
                ("DATA_PWL", data),
                ("T_W", num(t_w)),
                ("T1", num(t1)),
                ("T2", num(t2)),
                ("T1_END", num(t1_end)),
                ("T2_END", num(t2_end)),
                ("T1_LAST", num(t1_end - 1e-12)),
                ("T2_LAST", num(t2_end - 1e-12)),
                ("TSTEP", num((tr / 100.0).min(1e-12))),
                ("TSTOP", num(t2_end)),
                ("TMAX", num(t2_end / 400.0)),
                ("VIN_TH", pct(c.input_threshold_pct_rise)),
                ("VOUT_TH_F", pct(c.output_threshold_pct_fall)),
                ("VOUT_TH_R", pct(c.output_threshold_pct_rise)),
                ("V_HI_F", pct(c.slew_upper_pct_fall)),
                ("V_LO_F", pct(c.slew_lower_pct_fall)),
                ("V_LO_R", pct(c.slew_lower_pct_rise)),
                ("V_HI_R", pct(c.slew_upper_pct_rise)),
                ("QIN", qin.trim_end().to_string()),
                ("KEY_F", key_f.clone()),
                ("KEY_R", key_r.clone()),
            ],
        ));
        for key in [&key_f, &key_r] {
            for q in ["tin", "tout", "tlo", "thi", "qgnd", "ybeg", "yend"] {
                expected.push(format!("{key}.{q}"));
            }
        }
    }
    let instances = format!("Xdut {} {}\ncload {out} 0 1f", dut_ports(cell, ""), cell.name);
    let deck = cell_deck(
        setup,
        cell,
        &format!("{} arc {} (rising_edge, non_unate): delay, transition and energy", cell.name, l.enable),
        "PWL sources, Gear integration; the stored value written by an enable pulse; the output falls first, then rises; energy from the ground-side current.",
        TRAN_OPTIONS,
        &instances,
        &latch_sources(l),
        &body,
    );
    (deck, expected)
}

/// The windows of a latch holding vector's tran: the pin's first cycle
/// from t0 (after the write pulse's fall at t_w), not measured; the
/// measured second cycle's first edge at t1, its second at t2, the end at
/// t3. The second cycle is the one a toggling pin repeats, as the cell
/// deck measures it: the first leaves charge on the nodes between two off
/// devices of the tri-state stacks that later cycles find there.
struct HoldTimes {
    tr: f64,
    t_w: f64,
    t0: f64,
    t1: f64,
    t2: f64,
    t3: f64,
}

fn hold_times(setup: &Setup, slew: f64, load: f64) -> HoldTimes {
    let tr = ramp_time(slew, &setup.cond);
    let w = window(tr, load);
    let t_w = T_WRITE + FAST + window(FAST, load);
    let t0 = t_w + FAST + SETTLE;
    let t1 = t0 + 2.0 * w;
    HoldTimes { tr, t_w, t0, t1, t2: t1 + w, t3: t1 + 2.0 * w }
}

/// Which input edge each window of a latch holding vector's tran holds:
/// the data leaves the stored value first (rises from a stored 0, falls
/// from a stored 1); the enable rises first (the cell deck closes it
/// first). (first window's key suffix, second's).
pub(in crate::check) fn hold_edge_order(l: &Latch, h: &HoldSpec) -> (&'static str, &'static str) {
    let q = h.stored.expect("a latch's holding vector has its state");
    if h.pin == l.data_in && q {
        ("infall", "inrise")
    } else {
        ("inrise", "infall")
    }
}

/// The waveforms of a latch holding vector's tran at slew point i: the
/// enable's and the data's PWL points, the windows, and the sequence in
/// words. The stored value is written by an enable pulse with the data at
/// `h.stored`; then the data toggles with the enable low (the hidden
/// power), or the enable toggles with the data at the stored value.
struct HoldWaves {
    en: Vec<(f64, f64)>,
    data: Vec<(f64, f64)>,
    t: HoldTimes,
    sequence: String,
}

/// `enable_high`: the enable's level while the data toggles, after the
/// write pulse: low for the hidden power (every holding vector of the
/// data); high only for a written `when` that names the data toggling with
/// the enable high (written_when_power.rs), the enable then rising with
/// the write pulse and staying up, so that the output follows the data.
fn hold_waves(setup: &Setup, cell: &CellDef, h: &HoldSpec, enable_high: bool, i: usize) -> HoldWaves {
    let l = latch_of(cell);
    let grid = &setup.grids[cell.name];
    let vdd = setup.cond.vdd;
    let q = h.stored.expect("a latch's holding vector has its state");
    let vq = if q { vdd } else { 0.0 };
    let t = hold_times(setup, grid.slews[i], hold_load(grid));
    let write = [(0.0, 0.0), (T_WRITE, 0.0), (T_WRITE + FAST, vdd), (t.t_w, vdd), (t.t_w + FAST, 0.0)];
    let w = t.t2 - t.t1;
    let (en, data, sequence) = if h.pin == l.data_in {
        let d = vec![(0.0, vq), (t.t0, vq), (t.t0 + t.tr, vdd - vq), (t.t0 + w, vdd - vq), (t.t0 + w + t.tr, vq), (t.t1, vq), (t.t1 + t.tr, vdd - vq), (t.t2, vdd - vq), (t.t2 + t.tr, vq)];
        if enable_high {
            (write[..3].to_vec(), d, format!("The enable stays high; {} leaves its first level at {} and comes back at {}, and again at {} and {} (measured).", l.data_in, num(t.t0), num(t.t0 + w), num(t.t1), num(t.t2)))
        } else {
            (write.to_vec(), d, format!("The enable stays low; {} leaves the stored value at {} and comes back at {}, and again at {} and {} (measured).", l.data_in, num(t.t0), num(t.t0 + w), num(t.t1), num(t.t2)))
        }
    } else {
        let mut e = write.to_vec();
        e.extend([(t.t0, 0.0), (t.t0 + t.tr, vdd), (t.t0 + w, vdd), (t.t0 + w + t.tr, 0.0)]);
        e.extend([(t.t1, 0.0), (t.t1 + t.tr, vdd), (t.t2, vdd), (t.t2 + t.tr, 0.0)]);
        (e, vec![(0.0, vq), (1.0, vq)], format!("{} stays at the stored value; the enable rises at {} and falls at {}, and again at {} and {} (measured).", l.data_in, num(t.t0), num(t.t0 + w), num(t.t1), num(t.t2)))
    };
    HoldWaves { en, data, t, sequence }
}

/// The levels the other input of a latch holding vector's deck holds over
/// its measured windows, read from the deck's own waveforms.
pub(in crate::check) fn hold_applied(setup: &Setup, cell: &CellDef, h: &HoldSpec, enable_high: bool) -> Result<Vec<(&'static str, bool)>, String> {
    let l = latch_of(cell);
    let vdd = setup.cond.vdd;
    let mut out = Vec::new();
    for i in super::hold_check_slews(&setup.grids[cell.name]) {
        let w = hold_waves(setup, cell, h, enable_high, i);
        let (other, pts) = if h.pin == l.data_in { (l.enable, &w.en) } else { (l.data_in, &w.data) };
        let lvl = held_level(pts, w.t.t1, w.t.t3, vdd, &format!("cell {} input-pin power deck of {}, slew point {i}: {other}", cell.name, h.pin))?;
        match out.first() {
            None => out.push((other, lvl)),
            Some((_, l0)) if *l0 != lvl => return Err(format!("cell {} input-pin power deck of {}: {other} is at another level at slew point {i}", cell.name, h.pin)),
            Some(_) => {}
        }
    }
    Ok(out)
}

fn latch_hold_deck(setup: &Setup, cell: &CellDef, h: &HoldSpec) -> (String, Vec<String>) {
    let q = h.stored.expect("a latch's holding vector has its state");
    let title = format!("{} input-pin power of {} toggling: {} written {} by the enable pulse", cell.name, h.pin, cell.output, u8::from(q));
    latch_input_power_bench(setup, cell, h, false, &title, &format!("held at the stored {}", u8::from(q)))
}

/// The bench of `latch_hold_deck` with the enable's level while the data
/// toggles (`hold_waves`), its title and the words on the output ("held at
/// the stored 1") given: the same bench measures the data toggling under a
/// written `when` that names the enable high (written_when_power.rs).
pub(in crate::check) fn latch_input_power_bench(setup: &Setup, cell: &CellDef, h: &HoldSpec, enable_high: bool, title: &str, level: &str) -> (String, Vec<String>) {
    let l = latch_of(cell);
    let grid = &setup.grids[cell.name];
    let load = hold_load(grid);
    let out = cell.output.to_lowercase();
    let mut body = String::new();
    let mut expected = Vec::new();
    for i in super::hold_check_slews(grid) {
        let slew = grid.slews[i];
        let HoldWaves { en, data, t, sequence } = hold_waves(setup, cell, h, enable_high, i);
        let write = if h.pin == l.data_in && enable_high {
            format!("The enable rises at 2e-11 s with {} at its\n* first level.", l.data_in)
        } else {
            format!("The stored value is written by\n* an enable pulse ({} at the state, {} up at 2e-11 s and down at\n* {}), not taken from a transparent operating point.", l.data_in, l.enable, num(t.t_w))
        };
        let (en, data) = (pwl(&en), pwl(&data));
        let (e1, e2) = hold_edge_order(l, h);
        let (key_1, key_2, key_c) = (format!("hold.{}.{i}.{e1}", h.id()), format!("hold.{}.{i}.{e2}", h.id()), format!("hold.{}.{i}.cycle", h.id()));
        let mut qin = input_charge_lines(cell, &key_1, t.t1, t.t2, "_1", &mut expected);
        qin.push_str(&input_charge_lines(cell, &key_2, t.t2, t.t3, "_2", &mut expected));
        body.push_str(&fill(
            LATCH_HOLD,
            &[
                ("LABEL", format!("of {} toggling", h.pin)),
                ("OUTPUT", out.clone()),
                ("LEVEL", level.to_string()),
                ("I", i.to_string()),
                ("TR", num(t.tr)),
                ("SLEW", num(slew)),
                ("LOAD", num(load)),
                ("WRITE", write),
                ("PIN", h.pin.to_string()),
                ("SEQUENCE", sequence),
                ("EN_LC", l.enable.to_lowercase()),
                ("DATA_LC", l.data_in.to_lowercase()),
                ("EN_PWL", en),
                ("DATA_PWL", data),
                ("T1", num(t.t1)),
                ("T2", num(t.t2)),
                ("T3", num(t.t3)),
                ("T3_LAST", num(t.t3 - 1e-12)),
                ("TSTEP", num((t.tr / 100.0).min(1e-12))),
                ("TSTOP", num(t.t3)),
                ("TMAX", num(t.t3 / 400.0)),
                ("QIN", qin.trim_end().to_string()),
                ("KEY_1", key_1.clone()),
                ("KEY_2", key_2.clone()),
                ("KEY_CYCLE", key_c.clone()),
            ],
        ));
        for key in [&key_1, &key_2] {
            for q in ["qgnd", "ybeg", "yend", "ymin", "ymax"] {
                expected.push(format!("{key}.{q}"));
            }
        }
        expected.push(format!("{key_c}.qsup"));
    }
    let instances = format!("Xdut {} {}\ncload {out} 0 {}", dut_ports(cell, ""), cell.name, num(load));
    let method = if h.pin == l.data_in && enable_high {
        "PWL sources, Gear integration; the enable kept high (the latch open); energy of each edge from the ground-side current, and the supply's over the whole pulse."
    } else {
        "PWL sources, Gear integration; the stored value written by an enable pulse; energy of each edge from the ground-side current, and the supply's over the whole pulse."
    };
    let deck = cell_deck(
        setup,
        cell,
        title,
        method,
        TRAN_OPTIONS,
        &instances,
        &latch_sources(l),
        &body,
    );
    (deck, expected)
}

/// One write sequence of the latch's leakage deck: the enable's and the
/// data's PWL points, the value it writes, and the sequence in words.
pub struct LeakSequence {
    pub en: Vec<(f64, f64)>,
    pub data: Vec<(f64, f64)>,
    /// The stored value the sequence writes (with the enable high at the
    /// end, the data's).
    pub writes: bool,
    pub text: String,
}

/// The leakage deck's write sequences, in binary order of (data, enable)
/// with the stored value last: with the enable high at the end, one (the
/// data at its level, the enable up: transparent); with it low, two, an
/// enable pulse writing 0 or 1, then the data at its level. The gate names
/// each state by where the sequence leaves the inputs and the output level
/// read back (latch_values), not by the cell description's states.
pub fn leak_sequences(l: &Latch, vdd: f64) -> Vec<LeakSequence> {
    let lv = |b: bool| if b { vdd } else { 0.0 };
    let t_w = T_WRITE + FAST + SETTLE;
    let td = t_w + FAST + SETTLE;
    let mut out = Vec::new();
    for v in crate::cells::binary_vectors(2) {
        let (d, g) = (v[0], v[1]);
        if g {
            out.push(LeakSequence {
                en: vec![(0.0, 0.0), (T_WRITE, 0.0), (T_WRITE + FAST, vdd)],
                data: vec![(0.0, lv(d)), (1.0, lv(d))],
                writes: d,
                text: format!("{} at {} and the enable up at {} s (transparent: the stored value is the data's), held.", l.data_in, u8::from(d), num(T_WRITE)),
            });
            continue;
        }
        for q in [false, true] {
            out.push(LeakSequence {
                en: vec![(0.0, 0.0), (T_WRITE, 0.0), (T_WRITE + FAST, vdd), (t_w, vdd), (t_w + FAST, 0.0)],
                data: vec![(0.0, lv(q)), (td, lv(q)), (td + FAST, lv(d))],
                writes: q,
                text: format!("{} at {} while an enable pulse writes it ({} to {} s), then {} at {}, held.", l.data_in, u8::from(q), num(T_WRITE), num(t_w), l.data_in, u8::from(d)),
            });
        }
    }
    out
}

/// The leakage of every state the write sequences leave, by a transient
/// that holds it.
fn latch_leak_deck(setup: &Setup, cell: &CellDef) -> (String, Vec<String>) {
    let l = latch_of(cell);
    let vdd = setup.cond.vdd;
    let mut body = String::new();
    let mut expected = Vec::new();
    for (k, seq) in leak_sequences(l, vdd).into_iter().enumerate() {
        let (en, data, sequence) = (pwl(&seq.en), pwl(&seq.data), seq.text);
        body.push_str(&fill(
            LATCH_LEAK,
            &[
                ("K", k.to_string()),
                ("SEQUENCE", sequence),
                ("EN_LC", l.enable.to_lowercase()),
                ("DATA_LC", l.data_in.to_lowercase()),
                ("EN_PWL", en),
                ("DATA_PWL", data),
                ("OUTPUT", cell.output.to_lowercase()),
                ("TSTEP", num(1e-12)),
                ("TSTOP", num(LEAK_HOLD)),
                ("TMAX", num(LEAK_HOLD / 2000.0)),
                ("T_A", num(LEAK_HOLD - LEAK_WINDOW)),
                ("T_LAST", num(LEAK_HOLD - 1e-9)),
                ("WINDOW", num(LEAK_WINDOW)),
            ],
        ));
        expected.push(format!("leak.s{k}"));
        expected.push(format!("leak.s{k}.out"));
    }
    // The output unloaded: any load would return its current outside VGND.
    let instances = format!("Xdut {} {}", dut_ports(cell, ""), cell.name);
    let deck = cell_deck(
        setup,
        cell,
        &format!("{}: leakage per state by a transient that holds it", cell.name),
        "Each state written by an enable pulse and held; the mean current through VGND and VNB, not VPWR, over a late window.",
        LATCH_LEAK_OPTIONS,
        &instances,
        &latch_sources(l),
        &body,
    );
    (deck, expected)
}

/// The job label part of the enable's arc deck.
pub fn edge_part(l: &Latch) -> String {
    format!("independent timing {}", l.enable)
}

/// Every independent job of a latch, sorted by label.
pub fn latch_jobs(setup: &Setup, cell: &CellDef) -> Vec<Job> {
    let mut jobs = Vec::new();
    let job = |part: String, (deck, expected): (String, Vec<String>)| Job { label: label(cell, part), deck, expected, staged: setup.staged() };
    jobs.push(job("independent leakage".into(), latch_leak_deck(setup, cell)));
    for arc in cell.arcs() {
        match arc.kind {
            ArcKind::RisingEdge => jobs.push(job(timing_part(&arc), edge_deck(setup, cell, &arc.id()))),
            _ => jobs.push(job(timing_part(&arc), timing_deck(setup, cell, &arc))),
        }
    }
    for pin in &cell.inputs {
        jobs.push(job(format!("independent acap {pin}"), super::acap_deck(setup, cell, pin)));
        jobs.push(job(format!("independent ccap {pin}"), super::ccap_deck(setup, cell, pin)));
    }
    for h in cell.holds() {
        jobs.push(job(hold_part(&h), latch_hold_deck(setup, cell, &h)));
    }
    jobs.sort_by(|a, b| a.label.cmp(&b.label));
    jobs
}

/// A latch's independent values from the records of `latch_jobs`.
pub fn latch_values(setup: &Setup, cell: &CellDef, by_job: &BTreeMap<JobLabel, Records>) -> Result<Independent, String> {
    let l = latch_of(cell);
    let vdd = setup.cond.vdd;
    let grid = &setup.grids[cell.name];
    let mut items: Vec<Item> = Vec::new();
    let mut pin_seen = Vec::new();
    for arc in cell.arcs() {
        if arc.kind != ArcKind::RisingEdge {
            items.extend(arc_items(setup, cell, &arc, by_job)?);
            pin_seen.extend(arc_seen(setup, cell, &arc, by_job)?);
            continue;
        }
        let part = timing_part(&arc);
        let r = records_of(cell, &part, by_job)?;
        let get = getter(cell, &part, r);
        let (pin, when, id) = (arc.pin, arc.when(), arc.id());
        for (i, j) in super::check_points(grid) {
            for (edge, out_rises) in [("outfall", false), ("outrise", true)] {
                let at = format!("cell {} arc {} (rising_edge) grid point ({i},{j}), output {}", cell.name, arc.label(), if out_rises { "rise" } else { "fall" });
                items.extend(edge_items(setup, cell, &get, &format!("{id}.{i}.{j}.{edge}"), &at, pin, &when, (i, j), grid.loads[j], out_rises)?);
            }
        }
        // Both output edges followed a rising enable (each checked above at
        // its levels): non_unate, as liberty_sense reads it (0).
        items.push(Item { pin: pin.to_string(), when, quantity: "timing_sense".into(), point: None, load: None, value: 0.0 });
        pin_seen.extend(enable_seen(setup, cell, &id, &get)?);
    }
    for pin in &cell.inputs {
        let out = if *pin == l.enable { CapOutput::Held(true) } else { CapOutput::Follows };
        items.extend(cap_items(setup, cell, pin, &super::cap_sides(cell, pin), out, by_job)?);
    }
    for h in cell.holds() {
        let (it, seen) = hold_items(setup, cell, &h, &hold_applied(setup, cell, &h, false)?, by_job)?;
        items.extend(it);
        pin_seen.push(seen);
    }
    let part = "independent leakage";
    let r = records_of(cell, part, by_job)?;
    let get = getter(cell, part, r);
    let mut leakage = Vec::new();
    for (k, seq) in leak_sequences(l, vdd).iter().enumerate() {
        let (levels, when) = leak_state(cell, l, k, seq, get(&format!("leak.s{k}.out"))?, vdd)?;
        let i = get(&format!("leak.s{k}"))?;
        if !(i > 0.0) {
            return Err(format!("cell {} leakage state {when}: mean VGND current {i:e} A is not positive", cell.name));
        }
        leakage.push(LeakItem { when, power: vdd * i, levels });
    }
    finish(cell, vdd, items, leakage, pin_seen)
}

/// The state write sequence `k` left: the data and the enable where the
/// sequence leaves them at the end of the hold, the output read back
/// there (`y`), which must be the value the sequence wrote (else the state
/// did not hold: an error). Its levels and name.
fn leak_state(cell: &CellDef, l: &Latch, k: usize, seq: &LeakSequence, y: f64, vdd: f64) -> Result<(super::Levels, String), String> {
    let at_end = |pts: &[(f64, f64)], pin: &str| pwl_level(pts, LEAK_HOLD, vdd).ok_or_else(|| format!("cell {} leakage sequence {k}: {pin} ends at no rail", cell.name));
    let applied = [(l.data_in, at_end(&seq.data, l.data_in)?), (l.enable, at_end(&seq.en, l.enable)?)];
    let levels = levels_with_output(cell, &applied, seq.writes);
    let name = state_name(&levels);
    if read_level(y, vdd) != Some(seq.writes) {
        return Err(format!("cell {} leakage sequence {k} (meant to leave {name}): the output is {y:.4} V at the end of the hold, not the written {} (the stored value did not hold)", cell.name, u8::from(seq.writes)));
    }
    Ok((levels, name))
}

/// What the enable's rising_edge deck saw at its first check point: the
/// output's level before each measured enable rise, with the data where
/// the deck's waveform holds it over that window, and the output moving.
fn enable_seen(setup: &Setup, cell: &CellDef, id: &str, get: &dyn Fn(&str) -> Result<f64, String>) -> Result<Vec<super::PinSeen>, String> {
    let l = latch_of(cell);
    let vdd = setup.cond.vdd;
    let (i, j) = super::check_points(&setup.grids[cell.name])[0];
    let w = edge_waves(setup, cell, i, j);
    let mut out = Vec::new();
    for (edge, from, to) in [("outfall", w.t1, w.t1_end), ("outrise", w.t2, w.t2_end)] {
        let deck = format!("the timing deck '{}', grid point ({i},{j}), enable rise of its {edge} window", edge_part(l));
        let d = held_level(&w.data, from, to, vdd, &format!("cell {} {deck}: {}", cell.name, l.data_in))?;
        let key = format!("{id}.{i}.{j}.{edge}");
        out.push(edge_seen(cell, l.enable, &[(l.data_in, d)], get(&format!("{key}.ybeg"))?, get(&format!("{key}.yend"))?, vdd, &deck)?);
    }
    Ok(out)
}

// ---- the setup time (setup_falling on the data pin, related to the enable)

pub const LATCH_SETUP: &str = include_str!("../../decks/check_latch_setup.sp");

/// The setup range searched first (s): the kit's dlxtp_1 writes setups of
/// -0.37 to 0.65 ns over its 0.01-1.5 ns slews; the range is wide enough
/// that the least is never captured and the greatest always is (checked:
/// a point that does not bracket is an error, not a value).
pub const SETUP_LO: f64 = -1.5e-9;
pub const SETUP_HI: f64 = 2.5e-9;
/// Candidates of the first round (over SETUP_LO..SETUP_HI) and the interior
/// candidates of each later round (over the bracket the last round left).
pub const SETUP_FIRST: usize = 11;
pub const SETUP_INNER: usize = 9;
/// Rounds after the first: each divides the bracket by SETUP_INNER + 1,
/// 400 ps to 0.04 ps in four, a fifth of the delay tolerance's 0.2 ps.
pub const SETUP_ROUNDS: usize = 4;
/// The hold after the enable's ramp ends, before the output is read: the
/// storage loop resolves a value captured near the boundary within it (an
/// output not within SETTLED of the new value at its end counts as not
/// captured, which moves the boundary up, against the written value).
pub const SETUP_HOLD: f64 = 4e-9;
/// The setup trans' largest step: the ramps' corners are breakpoints, so
/// the step is short where the inputs move. On dlxtp_1's slowest data
/// edge (1.5 ns) with the fastest enable, 21 candidates 0.2 ns apart kept
/// or lost the new value alike at 2 ps and 10 ps, and the outputs agreed
/// within 20 nV (ngspice runs of that deck).
pub const SETUP_TMAX: f64 = 10e-12;

/// The data pin's edge of a constraint table: rise_constraint is a rising
/// data edge, fall_constraint a falling one.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum DataEdge {
    Rise,
    Fall,
}

impl DataEdge {
    pub fn name(self) -> &'static str {
        match self {
            DataEdge::Rise => "rise",
            DataEdge::Fall => "fall",
        }
    }
    /// The Liberty table of this edge.
    pub fn table(self) -> &'static str {
        match self {
            DataEdge::Rise => "rise_constraint",
            DataEdge::Fall => "fall_constraint",
        }
    }
}

/// One written setup table, in seconds: values[g][d] at the enable's slew
/// enable_slews[g] and the data's slew data_slews[d].
#[derive(Clone, Debug, PartialEq)]
pub struct SetupTable {
    pub edge: DataEdge,
    pub enable_slews: Vec<f64>,
    pub data_slews: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// The numbers of a Liberty complex attribute ("0.01, 0.5, 1.5" or bare
/// numbers).
fn numbers_of(vals: &[crate::liberty::ast::Value]) -> Result<Vec<f64>, String> {
    let mut out = Vec::new();
    for v in vals {
        match v {
            crate::liberty::ast::Value::Number(x) => out.push(*x),
            other => {
                for t in other.as_str().unwrap_or("").split(',') {
                    let t = t.trim();
                    out.push(t.parse::<f64>().map_err(|_| format!("'{t}' is not a number"))?);
                }
            }
        }
    }
    Ok(out)
}

/// The written setup of `cell`'s data pin: the timing group of the data pin
/// with related_pin the enable and timing_type setup_falling, its
/// rise_constraint and fall_constraint (index and values in the library's
/// time unit, the template's variables saying which index is the enable's
/// slew (related_pin_transition) and which the data's
/// (constrained_pin_transition)). None when the library has no such group
/// (not built); an error when the group is there but a table is missing or
/// garbled.
pub fn read_setup(lib: &crate::liberty::ast::Group, header: &crate::liberty::Header, cell: &str, l: &Latch) -> Result<Option<Vec<SetupTable>>, String> {
    let c = crate::liberty::find_cell(lib, cell).map_err(|e| e.to_string())?;
    let at = format!("cell {cell} pin {} setup_falling (related_pin {})", l.data_in, l.enable);
    let Some(pin) = c.group("pin", l.data_in) else { return Err(format!("cell {cell}: no pin {}", l.data_in)) };
    let groups: Vec<&crate::liberty::ast::Group> = pin
        .groups("timing")
        .filter(|g| g.attr("related_pin").and_then(|v| v.as_str()) == Some(l.enable) && g.attr("timing_type").and_then(|v| v.as_str()) == Some("setup_falling"))
        .collect();
    let g = match groups.as_slice() {
        [] => return Ok(None),
        [g] => *g,
        _ => return Err(format!("{at}: {} such groups, expected one", groups.len())),
    };
    let mut out = Vec::new();
    for edge in [DataEdge::Rise, DataEdge::Fall] {
        let at = format!("{at} {}", edge.table());
        let t = g.groups(edge.table()).next().ok_or_else(|| format!("{at}: missing"))?;
        let tmpl = lib.group("lu_table_template", t.arg()).ok_or_else(|| format!("{at}: template '{}' is not defined in the library", t.arg()))?;
        let var = |k: usize| tmpl.attr(&format!("variable_{k}")).and_then(|v| v.as_str()).map(str::to_string);
        let enable_first = match (var(1).as_deref(), var(2).as_deref()) {
            (Some("related_pin_transition"), Some("constrained_pin_transition")) => true,
            (Some("constrained_pin_transition"), Some("related_pin_transition")) => false,
            (a, b) => return Err(format!("{at}: template variables {a:?}, {b:?} are not related_pin_transition and constrained_pin_transition")),
        };
        let index = |k: usize| -> Result<Vec<f64>, String> {
            let v = t.complex(&format!("index_{k}")).or_else(|| tmpl.complex(&format!("index_{k}"))).ok_or_else(|| format!("{at}: no index_{k}"))?;
            let xs: Vec<f64> = numbers_of(v).map_err(|e| format!("{at} index_{k}: {e}"))?.into_iter().map(|x| x * header.time_unit).collect();
            if xs.is_empty() || xs.windows(2).any(|w| w[1] <= w[0]) {
                return Err(format!("{at}: index_{k} is empty or not increasing"));
            }
            Ok(xs)
        };
        let (i1, i2) = (index(1)?, index(2)?);
        let rows: Vec<&[crate::liberty::ast::Value]> = t.complexes("values").collect();
        let [rows] = rows.as_slice() else { return Err(format!("{at}: {} values attributes, expected 1", rows.len())) };
        let v: Vec<f64> = numbers_of(rows).map_err(|e| format!("{at} values: {e}"))?.into_iter().map(|x| x * header.time_unit).collect();
        if v.len() != i1.len() * i2.len() {
            return Err(format!("{at}: {} values for a {}x{} table", v.len(), i1.len(), i2.len()));
        }
        let cell_at = |a: usize, b: usize| v[a * i2.len() + b];
        let (enable_slews, data_slews, values) = if enable_first {
            (i1.clone(), i2.clone(), (0..i1.len()).map(|a| (0..i2.len()).map(|b| cell_at(a, b)).collect()).collect())
        } else {
            (i2.clone(), i1.clone(), (0..i2.len()).map(|b| (0..i1.len()).map(|a| cell_at(a, b)).collect()).collect())
        };
        out.push(SetupTable { edge, enable_slews, data_slews, values });
    }
    Ok(Some(out))
}

/// One point of the setup search: the data edge and the table point
/// (enable slew index, data slew index) with their slews.
#[derive(Clone, Debug, PartialEq)]
pub struct SetupPoint {
    pub edge: DataEdge,
    pub point: (usize, usize),
    pub enable_slew: f64,
    pub data_slew: f64,
}

impl SetupPoint {
    fn key(&self) -> String {
        format!("setup.{}.{}.{}", self.edge.name(), self.point.0, self.point.1)
    }
}

/// The setup-search deck of one point: one tran per candidate setup.
fn setup_deck(setup: &Setup, cell: &CellDef, p: &SetupPoint, round: usize, candidates: &[f64]) -> (String, Vec<String>) {
    let l = latch_of(cell);
    let c = &setup.cond;
    let vdd = c.vdd;
    let out = cell.output.to_lowercase();
    let load = hold_load(&setup.grids[cell.name]);
    let (tr_d, tr_g) = (ramp_time(p.data_slew, c), ramp_time(p.enable_slew, c));
    // The crossing of the thresholds along each ramp (0-100 % in tr).
    let rises = p.edge == DataEdge::Rise;
    let frac_d = if rises { c.input_threshold_pct_rise / 100.0 } else { 1.0 - c.input_threshold_pct_fall / 100.0 };
    let frac_g = 1.0 - c.input_threshold_pct_fall / 100.0;
    // The enable's crossing: late enough that the data edge of the
    // greatest candidate starts after 0.3 ns.
    let t_g = 0.3e-9 + SETUP_HI + tr_d;
    let (old, new) = if rises { (0.0, vdd) } else { (vdd, 0.0) };
    let g0 = t_g - frac_g * tr_g;
    let t_end = g0 + tr_g + SETUP_HOLD;
    let mut body = String::new();
    let mut expected = Vec::new();
    for (k, s) in candidates.iter().enumerate() {
        let d0 = t_g - s - frac_d * tr_d;
        let key = format!("{}.r{round}.{k}", p.key());
        body.push_str(&fill(
            LATCH_SETUP,
            &[
                ("EDGE", if rises { "rising" } else { "falling" }.to_string()),
                ("DATA", l.data_in.to_string()),
                ("ENABLE", l.enable.to_string()),
                ("GI", p.point.0.to_string()),
                ("DJ", p.point.1.to_string()),
                ("K", k.to_string()),
                ("G_SLEW", num(p.enable_slew)),
                ("D_SLEW", num(p.data_slew)),
                ("S", num(*s)),
                ("VTH_D", num(vdd * if rises { c.input_threshold_pct_rise } else { c.input_threshold_pct_fall } / 100.0)),
                ("VTH_G", num(vdd * c.input_threshold_pct_fall / 100.0)),
                ("DATA_LC", l.data_in.to_lowercase()),
                ("EN_LC", l.enable.to_lowercase()),
                ("DATA_PWL", pwl(&[(0.0, old), (d0, old), (d0 + tr_d, new)])),
                ("EN_PWL", pwl(&[(0.0, vdd), (g0, vdd), (g0 + tr_g, 0.0)])),
                ("TSTEP", num((tr_d.min(tr_g) / 100.0).min(1e-12))),
                ("TSTOP", num(t_end)),
                ("TMAX", num(SETUP_TMAX)),
                ("OUTPUT", out.clone()),
                ("T_LAST", num(t_end - 1e-12)),
                ("KEY", key.clone()),
            ],
        ));
        expected.push(format!("{key}.q"));
    }
    let instances = format!("Xdut {} {}\ncload {out} 0 {}", dut_ports(cell, ""), cell.name, num(load));
    let deck = cell_deck(
        setup,
        cell,
        &format!("{} setup of a {} {} edge before {} falls, point ({},{}), round {round}", cell.name, p.edge.name(), l.data_in, l.enable, p.point.0, p.point.1),
        "PWL sources, Gear integration; each candidate setup captured or not, by the output at the end of the hold.",
        TRAN_OPTIONS,
        &instances,
        &latch_sources(l),
        &body,
    );
    (deck, expected)
}

/// The bracket (largest setup not captured, least setup captured above it)
/// after one round: `lo` and `hi` the last bracket's ends (not captured and
/// captured), `tried` the candidates and whether each was captured. A
/// capture below a setup that was not captured does not move the upper
/// end below it: the boundary is taken above every setup that failed.
pub fn narrow(lo: f64, hi: f64, tried: &[(f64, bool)]) -> (f64, f64) {
    let lo = tried.iter().filter(|(_, cap)| !cap).map(|(s, _)| *s).fold(lo, f64::max);
    let hi = tried.iter().filter(|(s, cap)| *cap && *s > lo).map(|(s, _)| *s).fold(hi, f64::min);
    (lo, hi)
}

/// `n` candidates evenly inside (lo, hi), ends excluded; with `ends`, the
/// ends too.
fn candidates(lo: f64, hi: f64, n: usize, ends: bool) -> Vec<f64> {
    if ends {
        (0..n).map(|k| lo + (hi - lo) * k as f64 / (n - 1) as f64).collect()
    } else {
        (1..=n).map(|k| lo + (hi - lo) * k as f64 / (n + 1) as f64).collect()
    }
}

/// Whether a candidate's output shows the new value: within SETTLED of it.
pub fn captured(q: f64, edge: DataEdge, vdd: f64) -> bool {
    let new = if edge == DataEdge::Rise { vdd } else { 0.0 };
    (q - new).abs() <= SETTLED * vdd
}

/// The least captured setup of every point (s), by rounds of decks on
/// `pool`: the first over SETUP_LO..SETUP_HI (its least candidate must not
/// be captured and its greatest must), then SETUP_ROUNDS narrowing ones.
/// `run` runs one round's jobs and gives their records by label.
pub fn setup_boundaries(setup: &Setup, cell: &CellDef, points: &[SetupPoint], run: &mut dyn FnMut(Vec<Job>) -> Result<BTreeMap<JobLabel, Records>, String>) -> Result<Vec<f64>, String> {
    let vdd = setup.cond.vdd;
    let mut brackets: Vec<(f64, f64)> = vec![(SETUP_LO, SETUP_HI); points.len()];
    for round in 0..=SETUP_ROUNDS {
        let cands: Vec<Vec<f64>> = brackets.iter().map(|(lo, hi)| if round == 0 { candidates(*lo, *hi, SETUP_FIRST, true) } else { candidates(*lo, *hi, SETUP_INNER, false) }).collect();
        let part = |p: &SetupPoint| format!("independent setup {} ({},{}) round {round}", p.edge.name(), p.point.0, p.point.1);
        let jobs: Vec<Job> = points
            .iter()
            .zip(&cands)
            .map(|(p, cs)| {
                let (deck, expected) = setup_deck(setup, cell, p, round, cs);
                Job { label: label(cell, part(p)), deck, expected, staged: setup.staged() }
            })
            .collect();
        let by = run(jobs)?;
        for ((p, cs), b) in points.iter().zip(&cands).zip(brackets.iter_mut()) {
            let pt = part(p);
            let r = records_of(cell, &pt, &by)?;
            let get = getter(cell, &pt, r);
            let mut tried = Vec::new();
            for k in 0..cs.len() {
                tried.push((cs[k], captured(get(&format!("{}.r{round}.{k}.q", p.key()))?, p.edge, vdd)));
            }
            if round == 0 && (tried[0].1 || !tried[tried.len() - 1].1) {
                return Err(format!(
                    "cell {} setup of a {} {} edge at point ({},{}): the search range {SETUP_LO:e}..{SETUP_HI:e} s does not bracket the capture (captured at the least setup: {}, at the greatest: {})",
                    cell.name,
                    p.edge.name(),
                    latch_of(cell).data_in,
                    p.point.0,
                    p.point.1,
                    tried[0].1,
                    tried[tried.len() - 1].1
                ));
            }
            *b = narrow(b.0, b.1, &tried);
        }
    }
    Ok(brackets.into_iter().map(|(_, hi)| hi).collect())
}

/// The points of the written tables.
pub fn setup_points(tables: &[SetupTable]) -> Vec<SetupPoint> {
    let mut v = Vec::new();
    for t in tables {
        for (g, gs) in t.enable_slews.iter().enumerate() {
            for (d, ds) in t.data_slews.iter().enumerate() {
                v.push(SetupPoint { edge: t.edge, point: (g, d), enable_slew: *gs, data_slew: *ds });
            }
        }
    }
    v
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum SetupVerdict {
    Pass,
    Fail,
    /// The written library has no setup_falling group for the latch.
    NotBuilt,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SetupFinding {
    pub edge: Option<DataEdge>,
    pub point: Option<(usize, usize)>,
    pub written: Option<f64>,
    /// The least setup whose value was captured (s).
    pub captured_from: f64,
    pub limit: f64,
    pub verdict: SetupVerdict,
    pub reason: String,
}

/// The written setups against the least captured setups (in the order of
/// `setup_points(tables)`): a written setup must be at or above the least
/// captured one, within the delay tolerance (`tol`): the 10 % delay
/// degradation the written value stands for needs the data earlier than
/// bare capture does, so a written value below the capture boundary is a
/// setup at which the latch keeps the old value.
pub fn judge_setup(tables: &[SetupTable], boundaries: &[f64], tol: super::Tol) -> Vec<SetupFinding> {
    let points = setup_points(tables);
    if points.len() != boundaries.len() {
        return vec![SetupFinding {
            edge: None,
            point: None,
            written: None,
            captured_from: f64::NAN,
            limit: f64::NAN,
            verdict: SetupVerdict::Fail,
            reason: format!("{} capture boundaries for {} written points", boundaries.len(), points.len()),
        }];
    }
    let mut out = Vec::new();
    for (p, b) in points.iter().zip(boundaries) {
        let t = tables.iter().find(|t| t.edge == p.edge).expect("the point's table");
        let w = t.values[p.point.0][p.point.1];
        let limit = tol.limit(*b);
        let (verdict, reason) = if !b.is_finite() || !w.is_finite() {
            (SetupVerdict::Fail, format!("not a number (written {w}, captured from {b})"))
        } else if w >= b - limit {
            (SetupVerdict::Pass, String::new())
        } else {
            (SetupVerdict::Fail, format!("the written setup {w:.4e} s is below the least captured setup {b:.4e} s by more than {limit:.4e} s: at the written setup the latch keeps the old value"))
        };
        out.push(SetupFinding { edge: Some(p.edge), point: Some(p.point), written: Some(w), captured_from: *b, limit, verdict, reason });
    }
    out
}

/// The setup check of one latch cell against its written library: not
/// built (one finding, no run) when the library has no setup_falling group
/// on the data pin; an error when the group is garbled or a run fails;
/// else one finding per data edge and table point. `run` as in
/// `setup_boundaries`.
pub fn setup_check(setup: &Setup, cell: &CellDef, lib: &crate::liberty::ast::Group, header: &crate::liberty::Header, run: &mut dyn FnMut(Vec<Job>) -> Result<BTreeMap<JobLabel, Records>, String>) -> Result<Vec<SetupFinding>, String> {
    let l = latch_of(cell);
    let Some(tables) = read_setup(lib, header, cell.name, l)? else {
        return Ok(vec![SetupFinding {
            edge: None,
            point: None,
            written: None,
            captured_from: f64::NAN,
            limit: f64::NAN,
            verdict: SetupVerdict::NotBuilt,
            reason: format!("not built: the library has no timing group of timing_type setup_falling on pin {} with related_pin {}", l.data_in, l.enable),
        }]);
    };
    let b = setup_boundaries(setup, cell, &setup_points(&tables), run)?;
    Ok(judge_setup(&tables, &b, super::PROJECT_TOLERANCES.delay))
}

/// A `run` for `setup_check` on a pool: every failed job is named.
pub fn pool_runner(pool: &crate::sim::pool::Pool) -> impl FnMut(Vec<Job>) -> Result<BTreeMap<JobLabel, Records>, String> + '_ {
    move |jobs| {
        let (results, _) = pool.run(jobs)?;
        let mut by = BTreeMap::new();
        let mut errors = Vec::new();
        for (l, r) in results {
            match r {
                Ok(rec) => {
                    by.insert(l, rec);
                }
                Err(e) => errors.push(e.to_string()),
            }
        }
        if errors.is_empty() {
            Ok(by)
        } else {
            Err(errors.join("\n"))
        }
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::super::{compare, Finding, Verdict, PROJECT_TOLERANCES};
    use super::*;
    use crate::deck::{Grid, Kit, Netlist};
    use std::collections::HashMap;

    pub(crate) fn cell() -> &'static CellDef {
        crate::cells::find("dlxtp_1").unwrap()
    }

    /// dlxtp_1 on its netlist in cells/ (no simulator runs here), on a
    /// 7 x 3 grid (slews 0.01..0.64 ns, loads 1, 10, 100 fF), with the tt
    /// conditions of the kit's header.
    pub(crate) fn setup() -> Setup {
        let c = cell();
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
        let cond = crate::sim::characterise::kit_conditions(&kit).expect("the kit's tt header");
        let mut netlists = BTreeMap::new();
        netlists.insert(c.name.to_string(), Netlist::read(&c.netlist_path(root)).unwrap());
        let mut grids = BTreeMap::new();
        grids.insert(c.name.to_string(), Grid { slews: (0..7).map(|k| 0.01e-9 * 2f64.powi(k)).collect(), loads: vec![1e-15, 10e-15, 100e-15] });
        Setup {
            kit: Kit { name: "k".into(), root: "/k".into(), model_lib: "/k/m.lib".into(), liberty_tt: "/k/l".into(), cell_spice: "/k/s".into(), lef: "/k/f".into() },
            cells: vec![c],
            netlists,
            grids,
            cond,
            split: true,
            models: crate::deck::Models { text: "* none\n".into(), digest: "0".into(), note: "test".into() },
        }
    }

    /// The toggling or side input's charge of a mock edge.
    const MOCK_QIN: f64 = 0.2e-15;
    const MOCK_QGND: f64 = 5e-15;
    const MOCK_HOLD_QGND: f64 = 1e-15;
    const MOCK_QSUP: f64 = -2e-15;
    const MOCK_LEAK: f64 = 0.5e-9;

    /// Records a well-behaved run would give for every record the latch's
    /// jobs expect: each output edge settled at its levels (the enable's
    /// output falling 120 ps and rising 150 ps after its crossing), each
    /// held output held with a 50 mV bump, each state's output at its level.
    pub(crate) fn records(s: &Setup) -> BTreeMap<JobLabel, Records> {
        let vdd = s.cond.vdd;
        let c = s.cells[0];
        let lvl = |b: bool| if b { vdd } else { 0.0 };
        let holds = c.holds();
        let mut by = BTreeMap::new();
        for j in latch_jobs(s, c) {
            let mut r = Records::new();
            for name in &j.expected {
                let parts: Vec<&str> = name.split('.').collect();
                let last = *parts.last().unwrap();
                let edge = |rises: bool, t0: f64, d: f64| match last {
                    "tin" => Some(t0),
                    "tout" => Some(t0 + d),
                    "tlo" => Some(if rises { t0 + d - 20e-12 } else { t0 + d + 25e-12 }),
                    "thi" => Some(if rises { t0 + d + 20e-12 } else { t0 + d - 25e-12 }),
                    "qgnd" => Some(MOCK_QGND),
                    "ybeg" => Some(lvl(!rises)),
                    "yend" => Some(lvl(rises)),
                    q if q.starts_with("qin_") => Some(MOCK_QIN),
                    _ => None,
                };
                let v = if parts[0] == "leak" {
                    let k: usize = parts[1][1..].parse().unwrap();
                    if last == "out" {
                        lvl(c.state_output(k))
                    } else {
                        MOCK_LEAK
                    }
                } else if parts[0] == "hold" {
                    let h = holds.iter().find(|h| h.id() == parts[1]).unwrap_or_else(|| panic!("{name}"));
                    match last {
                        "qgnd" => MOCK_HOLD_QGND,
                        "qsup" => MOCK_QSUP,
                        "ybeg" | "yend" => lvl(h.out),
                        "ymin" => lvl(h.out) - 0.05,
                        "ymax" => lvl(h.out) + 0.05,
                        q if q.starts_with("qin_") => MOCK_QIN,
                        other => panic!("no test value for {other} ({name})"),
                    }
                } else if ["acap", "ccap", "y_in_low", "y_in_high"].contains(&parts[1]) {
                    let enable = parts[0] == "GATE";
                    match last {
                        // With the enable low the state is either; not judged.
                        "y_in_low" => if enable { 0.9 } else { 0.0 },
                        "y_in_high" | "yr" => vdd,
                        "yf" => if enable { vdd } else { 0.0 },
                        "trise" | "tfall" => 1e-9,
                        _ => 1.4e-15,
                    }
                } else if parts[0] == "GATE" {
                    let rises = parts[3] == "outrise";
                    edge(rises, 1e-9, if rises { 150e-12 } else { 120e-12 }).unwrap_or_else(|| panic!("no test value for {name}"))
                } else if parts[1] == "dc" {
                    lvl(last == "pin_high")
                } else if parts[3] == "cycle" {
                    -1e-14
                } else {
                    let rises = parts[3] == "inrise";
                    edge(rises, 1e-10, if rises { 170e-12 } else { 160e-12 }).unwrap_or_else(|| panic!("no test value for {name}"))
                };
                r.insert(name.clone(), v);
            }
            by.insert(j.label, r);
        }
        by
    }

    fn part(s: &str) -> JobLabel {
        label(cell(), s.to_string())
    }

    fn find<'a>(ind: &'a Independent, l: &str, q: &str, p: Option<(usize, usize)>) -> &'a Item {
        ind.items.iter().find(|i| i.label() == l && i.quantity == q && i.point == p).unwrap_or_else(|| panic!("no {l} {q} {p:?}"))
    }

    #[test]
    fn latch_decks_are_built_the_other_way() {
        let s = setup();
        let jobs = latch_jobs(&s, cell());
        let parts: Vec<&str> = jobs.iter().map(|j| j.label.part.as_str()).collect();
        let mut want = vec![
            "independent acap D",
            "independent acap GATE",
            "independent ccap D",
            "independent ccap GATE",
            "independent input power D when !GATE&!Q",
            "independent input power D when !GATE&Q",
            "independent input power GATE when !D&!Q",
            "independent input power GATE when D&Q",
            "independent leakage",
            "independent timing D",
            "independent timing GATE",
        ];
        want.sort();
        assert_eq!(parts, want);
        let deck = |p: &str| &jobs.iter().find(|j| j.label.part == p).unwrap().deck;
        for j in &jobs {
            assert!(!j.deck.contains("[pulse]") && !j.deck.contains(" pulse("), "{}: PWL sources only", j.label.part);
            assert!(j.deck.contains("method=gear"), "{}", j.label.part);
        }
        // The data arc: the enable held high as a side input.
        let d = deck("independent timing D");
        assert!(d.contains("vgate gate 0 dc 1.800000e0"));
        assert!(d.contains("meas tran tout when v(q)=9.000000e-1 rise=1\n"), "the output rises after the data rises");
        // The enable's arc: the write pulse first, the output's fall measured
        // before its rise.
        let g = deck("independent timing GATE");
        assert!(g.contains("alter @vgate[pwl] = [ 0.000000e0 0.000000e0 2.000000e-11 0.000000e0 4.000000e-11 1.800000e0 "));
        assert!(g.contains("alter @vd[pwl] = [ 0.000000e0 1.800000e0 "));
        let (f, r) = (g.find("meas tran tout_f when v(q)=9.000000e-1 fall=1 td=").unwrap(), g.find("meas tran tout_r when v(q)=9.000000e-1 rise=1 td=").unwrap());
        assert!(f < r);
        assert_eq!(g.matches("\ntran ").count(), 5);
        assert!(g.contains("integ i(vvgnd)") && !g.contains("i(vvpwr)"));
        // The hidden power at a stored 1: the data falls first.
        let h = deck("independent input power D when !GATE&Q");
        assert!(h.contains("alter @vd[pwl] = [ 0.000000e0 1.800000e0 "));
        assert!(h.contains("echo IRS hold.D_0_q1.0.infall.qgnd $&qgnd_1") && h.contains("echo IRS hold.D_0_q1.0.inrise.qgnd $&qgnd_2"));
        assert!(h.contains("meas tran qsup integ i(vvpwr) from="));
        let h = deck("independent input power D when !GATE&!Q");
        assert!(h.contains("echo IRS hold.D_0_q0.0.inrise.qgnd $&qgnd_1"));
        // The enable's power: it rises first.
        let h = deck("independent input power GATE when D&Q");
        assert!(h.contains("echo IRS hold.GATE_1_q1.3.inrise.qgnd $&qgnd_1"));
        assert!(h.contains("alter @vd[pwl] = [ 0.000000e0 1.800000e0 1.000000e0 1.800000e0 ]"));
        // The enable's capacitance with the data high.
        assert!(deck("independent acap GATE").contains("vd d 0 dc 1.800000e0"));
        assert!(deck("independent ccap GATE").contains("vd d 0 dc 1.800000e0"));
        assert!(deck("independent acap D").contains("vgate gate 0 dc 1.800000e0"));
        // Leakage: six held transients, the ground-side mean.
        let l = deck("independent leakage");
        assert_eq!(l.matches("\ntran ").count(), 6);
        assert!(l.contains(&format!(".option {LATCH_LEAK_OPTIONS}")));
        assert!(LATCH_LEAK_OPTIONS.starts_with(super::super::LEAK_OPTIONS), "the leakage operating points' options, with Gear");
        assert!(l.contains("integ i(vvgnd)") && !l.contains("i(vvpwr)"));
        assert!(l.contains("* leakage state 1: written by the sequence below"));
        assert!(!l.contains("when \"") && !l.contains("GATE&"), "the leakage deck names no state by the cell description's `when`");
        assert_eq!(jobs.iter().find(|j| j.label.part == "independent leakage").unwrap().expected.len(), 12);
    }

    #[test]
    fn latch_values_from_records() {
        let s = setup();
        let ind = latch_values(&s, cell(), &records(&s)).unwrap();
        let close = |a: f64, b: f64| (a - b).abs() <= 1e-9 * b.abs().max(1e-30);
        let (vdd, p) = (s.cond.vdd, Some((6, 2)));
        let c = 100e-15;
        // The enable's arc: the fall measured first, then the rise.
        assert!(close(find(&ind, "GATE", "cell_fall", p).value, 120e-12));
        assert!(close(find(&ind, "GATE", "cell_rise", p).value, 150e-12));
        assert!(close(find(&ind, "GATE", "fall_transition", p).value, 50e-12));
        assert!(close(find(&ind, "GATE", "rise_transition", p).value, 40e-12));
        // Q_vpwr = Q_gnd + C dV - Q_in, Q_in the charge both inputs' sources
        // pushed in (the mock's records are the charge into each source).
        let q_rise = MOCK_QGND + c * vdd + 2.0 * MOCK_QIN;
        assert!(close(find(&ind, "GATE", "rise_power", p).value, vdd * q_rise - 0.5 * c * vdd * vdd));
        let q_fall = MOCK_QGND - c * vdd + 2.0 * MOCK_QIN;
        assert!(close(find(&ind, "GATE", "fall_power", p).value, vdd * q_fall - 0.5 * c * vdd * vdd));
        assert_eq!(find(&ind, "GATE", "timing_sense", None).value, 0.0);
        // The data arc, written without `when`.
        assert!(close(find(&ind, "D", "cell_rise", p).value, 170e-12));
        assert_eq!(find(&ind, "D", "timing_sense", None).value, 1.0);
        assert!(close(find(&ind, "D", "cycle_energy", p).value, 1.8e-14));
        // Input-pin power of each stored state, and the whole pulse.
        for l in ["D when !GATE&!Q", "D when !GATE&Q", "GATE when !D&!Q", "GATE when D&Q"] {
            assert!(close(find(&ind, l, "input_cycle_energy", Some((3, 0))).value, -vdd * MOCK_QSUP), "{l}");
            assert!(close(find(&ind, l, "input_rise_power", Some((0, 0))).value, vdd * (MOCK_HOLD_QGND + 2.0 * MOCK_QIN)), "{l}");
        }
        assert_eq!(ind.leakage.len(), 6);
        assert_eq!(ind.leakage[5].when, "D&GATE&Q");
        assert!(close(ind.leakage[2].power, vdd * MOCK_LEAK));
        assert!(close(find(&ind, "", "cell_leakage_power", None).value, vdd * MOCK_LEAK));
        assert_eq!(find(&ind, "Q", "max_capacitance", None).value, c);
        // D: 5 points x 7 and a sense; GATE: 5 x 6 and a sense; two pins x 3;
        // four holding vectors x 3 slews x 3; max_capacitance and
        // cell_leakage_power.
        assert_eq!(ind.items.len(), 36 + 31 + 6 + 36 + 2);
    }

    /// Each state's output at the end of its hold: within SETTLED of the
    /// state's level passes, just past fails naming the state, above and
    /// below, at a stored 0 and a stored 1; a state whose current is not
    /// positive, a missing or garbled record and a missing job fail.
    #[test]
    fn leakage_state_must_hold_and_bad_records_fail() {
        let s = setup();
        let base = records(&s);
        let vdd = s.cond.vdd;
        let with = |job: &str, k: &str, v: f64| {
            let mut b = base.clone();
            b.get_mut(&part(job)).unwrap().insert(k.into(), v);
            latch_values(&s, cell(), &b)
        };
        for (k, level, when) in [(0, 0.0, "!D&!GATE&!Q"), (4, vdd, "D&!GATE&Q")] {
            for dir in [1.0, -1.0] {
                let key = format!("leak.s{k}.out");
                assert!(with("independent leakage", &key, level + dir * 0.99 * SETTLED * vdd).is_ok());
                let e = with("independent leakage", &key, level + dir * 1.01 * SETTLED * vdd).unwrap_err();
                assert!(e.contains(&format!("leakage sequence {k} (meant to leave {when}): the output is")) && e.contains("did not hold"), "{e}");
            }
        }
        let e = with("independent leakage", "leak.s3", -1e-12).unwrap_err();
        assert!(e.contains("state D&!GATE&!Q") && e.contains("not positive"), "{e}");
        let e = with("independent leakage", "leak.s2", f64::NAN).unwrap_err();
        assert!(e.contains("leak.s2 missing"), "{e}");
        let mut b = base.clone();
        b.get_mut(&part("independent leakage")).unwrap().remove("leak.s5.out");
        assert!(latch_values(&s, cell(), &b).unwrap_err().contains("leak.s5.out missing"));
        let mut b = base.clone();
        b.remove(&part("independent timing GATE"));
        assert!(latch_values(&s, cell(), &b).unwrap_err().contains("no records of the 'independent timing GATE' job"));
        // The enable's output edges at their levels; its capacitance with
        // the output high at the open end.
        let e = with("independent timing GATE", "GATE.3.1.outrise.yend", 0.5).unwrap_err();
        assert!(e.contains("arc GATE (rising_edge) grid point (3,1), output rise: output not settled"), "{e}");
        let e = with("independent timing GATE", "GATE.0.0.outfall.ybeg", 0.0).unwrap_err();
        assert!(e.contains("grid point (0,0), output fall: output not settled"), "{e}");
        let e = with("independent acap GATE", "GATE.y_in_high", 0.3).unwrap_err();
        assert!(e.contains("pin GATE: output 0.3000 V with the pin high"), "{e}");
        // The held level of the enable's capacitance decks, just inside and
        // just past SETTLED, below and above the rail.
        for (job, key, what) in [("independent acap GATE", "GATE.y_in_high", "with the pin high"), ("independent ccap GATE", "GATE.ccap.yf", "output not settled"), ("independent ccap GATE", "GATE.ccap.yr", "output not settled")] {
            for dir in [1.0, -1.0] {
                assert!(with(job, key, vdd + dir * 0.99 * SETTLED * vdd).is_ok(), "{key} {dir}");
                let e = with(job, key, vdd + dir * 1.01 * SETTLED * vdd).unwrap_err();
                assert!(e.contains("pin GATE") && e.contains(what), "{key} {dir}: {e}");
            }
        }
        let e = with("independent ccap GATE", "GATE.ccap.yf", 0.0).unwrap_err();
        assert!(e.contains("pin GATE: output not settled"), "{e}");
        // The hidden power's held output.
        let e = with("independent input power D when !GATE&Q", "hold.D_0_q1.3.infall.ymin", vdd - 0.51 * vdd).unwrap_err();
        assert!(e.contains("input-pin power D when !GATE&Q slew point 3, input infall") && e.contains("moved between"), "{e}");
        let e = with("independent input power GATE when !D&!Q", "hold.GATE_0_q0.0.cycle.qsup", f64::NAN).unwrap_err();
        assert!(e.contains("cycle.qsup missing"), "{e}");
    }

    type Lib = HashMap<(String, String, Option<(usize, usize)>), f64>;

    /// A Liberty equal to the independent values, the cycle items made
    /// their edges' sums so that every item passes.
    fn consistent(s: &Setup) -> (Independent, Lib) {
        let mut ind = latch_values(s, cell(), &records(s)).unwrap();
        let items = ind.items.clone();
        let vdd = ind.vdd;
        for c in ind.items.iter_mut().filter(|i| i.quantity.ends_with("cycle_energy")) {
            let g = |q: &str| items.iter().find(|i| i.label() == c.label() && i.quantity == q && i.point == c.point).unwrap().value;
            c.value = if c.quantity == "cycle_energy" { g("rise_power") + g("fall_power") + c.load.unwrap() * vdd * vdd } else { g("input_rise_power") + g("input_fall_power") };
        }
        // Unequal leakage states, so that the least and greatest differ.
        for (k, l) in ind.leakage.iter_mut().enumerate() {
            l.power = (0.7 + 0.05 * k as f64) * 1e-9;
        }
        let mean = super::super::mean_leakage(&ind.leakage);
        ind.items.iter_mut().find(|i| i.quantity == "cell_leakage_power").unwrap().value = mean;
        let mut lib: Lib = ind.items.iter().filter(|i| !i.quantity.ends_with("cycle_energy")).map(|i| ((i.label(), i.quantity.clone(), i.point), i.value)).collect();
        for l in &ind.leakage {
            lib.insert((l.when.clone(), "leakage_power".into(), None), l.power);
        }
        (ind, lib)
    }

    fn failed(f: &[Finding]) -> Vec<String> {
        let mut v: Vec<String> = f.iter().filter(|x| x.verdict == Verdict::Fail).map(|x| format!("{} {} {:?}", x.label(), x.quantity, x.point)).collect();
        v.sort();
        v
    }

    fn run(ind: &Independent, lib: &Lib) -> Vec<Finding> {
        compare(ind, |l, q, p| lib.get(&(l.to_string(), q.to_string(), p)).copied(), &PROJECT_TOLERANCES)
    }

    /// Among the latch's many entries: one state's leakage just past its
    /// limit above or below fails alone (just inside passes); the least or
    /// greatest state's value in place of the mean fails cell_leakage_power;
    /// a factor of 2 on one point of the enable's arc fails that point; the
    /// enable's arc written positive_unate fails its sense; the hidden
    /// power's rise and fall swapped at one slew fail those two, not the
    /// whole pulse; a missing state fails.
    #[test]
    fn one_latch_entry_failing_among_many() {
        let s = setup();
        let (ind, lib) = consistent(&s);
        assert!(failed(&run(&ind, &lib)).is_empty(), "{:?}", failed(&run(&ind, &lib)));
        let t = PROJECT_TOLERANCES.leakage;
        for dir in [1.0, -1.0] {
            for (k, ok) in [(0.99, true), (1.01, false)] {
                let mut l2 = lib.clone();
                let key = ("D&!GATE&Q".to_string(), "leakage_power".to_string(), None);
                let v = ind.leakage[4].power;
                l2.insert(key, v + dir * k * t.limit(v));
                let bad = failed(&run(&ind, &l2));
                assert_eq!(bad, if ok { vec![] } else { vec!["D&!GATE&Q leakage_power None".to_string()] }, "{dir} {k}");
            }
        }
        for wrong in [ind.leakage[0].power, ind.leakage[5].power] {
            let mut l2 = lib.clone();
            l2.insert((String::new(), "cell_leakage_power".into(), None), wrong);
            assert_eq!(failed(&run(&ind, &l2)), vec![" cell_leakage_power None".to_string()]);
        }
        let mut l2 = lib.clone();
        *l2.get_mut(&("GATE".to_string(), "cell_fall".to_string(), Some((0, 2)))).unwrap() *= 2.0;
        assert_eq!(failed(&run(&ind, &l2)), vec!["GATE cell_fall Some((0, 2))".to_string()]);
        let mut l2 = lib.clone();
        l2.insert(("GATE".to_string(), "timing_sense".to_string(), None), 1.0);
        assert_eq!(failed(&run(&ind, &l2)), vec!["GATE timing_sense None".to_string()]);
        let mut l2 = lib.clone();
        let (r, f) = (("D when !GATE&Q".to_string(), "input_rise_power".to_string(), Some((3, 0))), ("D when !GATE&Q".to_string(), "input_fall_power".to_string(), Some((3, 0))));
        // Unequal mock edges for the swap to show.
        let mut ind2 = ind.clone();
        for it in ind2.items.iter_mut().filter(|i| i.label() == "D when !GATE&Q" && i.point == Some((3, 0))) {
            match it.quantity.as_str() {
                "input_rise_power" => it.value = -1e-15,
                "input_fall_power" => it.value = 4e-15,
                "input_cycle_energy" => it.value = 3e-15,
                _ => {}
            }
        }
        l2.insert(r, 4e-15);
        l2.insert(f, -1e-15);
        assert_eq!(failed(&run(&ind2, &l2)), vec!["D when !GATE&Q input_fall_power Some((3, 0))".to_string(), "D when !GATE&Q input_rise_power Some((3, 0))".to_string()]);
        let mut l2 = lib.clone();
        l2.remove(&("!D&GATE&!Q".to_string(), "leakage_power".to_string(), None));
        assert_eq!(failed(&run(&ind, &l2)), vec!["!D&GATE&!Q leakage_power None".to_string()]);
    }

    // ---- the setup check

    pub(crate) const LIB_HEAD: &str = r#"library ("t") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    switching_power_split_model : "true";
    lu_table_template ("cons_gd") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("cons_dg") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
"#;

    /// A hand-written library holding dlxtp_1's pin D with `timing` as its
    /// only timing group (none when empty).
    fn lib_text(timing: &str) -> String {
        format!("{LIB_HEAD}    cell (\"dlxtp_1\") {{\n        pin (\"D\") {{\n            direction : \"input\";\n{timing}        }}\n    }}\n}}\n")
    }

    /// A setup_falling group: rise and fall tables on template `tmpl`.
    fn setup_group(tmpl: &str, rise: &str, fall: &str) -> String {
        format!(
            "            timing () {{\n                related_pin : \"GATE\";\n                timing_type : \"setup_falling\";\n                rise_constraint (\"{tmpl}\") {{\n                    index_1(\"0.02, 0.4, 1.2\");\n                    index_2(\"0.03, 0.3, 0.9\");\n                    values({rise});\n                }}\n                fall_constraint (\"{tmpl}\") {{\n                    index_1(\"0.02, 0.4, 1.2\");\n                    index_2(\"0.03, 0.3, 0.9\");\n                    values({fall});\n                }}\n            }}\n"
        )
    }

    const RISE: &str = r#""0.11, 0.12, 0.13", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33""#;
    const FALL: &str = r#""-0.05, 0.06, 0.07", "0.15, 0.16, 0.17", "0.25, 0.26, 0.27""#;

    fn read(text: &str) -> Result<Option<Vec<SetupTable>>, String> {
        let (g, h) = crate::liberty::parse_library(text, "t").map_err(|e| e.to_string())?;
        read_setup(&g, &h, "dlxtp_1", cell().latch.as_ref().unwrap())
    }

    #[test]
    fn written_setup_is_read_by_its_template_variables() {
        let close = |a: f64, b: f64| (a - b).abs() <= 1e-12 * b.abs().max(1e-30);
        let t = read(&lib_text(&setup_group("cons_gd", RISE, FALL))).unwrap().unwrap();
        assert_eq!(t.len(), 2);
        assert_eq!((t[0].edge, t[1].edge), (DataEdge::Rise, DataEdge::Fall));
        assert!(close(t[0].enable_slews[1], 0.4e-9) && close(t[0].data_slews[2], 0.9e-9));
        assert!(close(t[0].values[1][2], 0.23e-9), "row: the enable's slew");
        assert!(close(t[1].values[0][0], -0.05e-9));
        // The same numbers on a template with the data's slew first: the
        // table is read transposed.
        let t = read(&lib_text(&setup_group("cons_dg", RISE, FALL))).unwrap().unwrap();
        assert!(close(t[0].enable_slews[1], 0.3e-9) && close(t[0].data_slews[2], 1.2e-9));
        assert!(close(t[0].values[2][1], 0.23e-9));
        assert_eq!(setup_points(&t).len(), 18);
        // No such group: not built. A hold group alone is not a setup.
        assert_eq!(read(&lib_text("")).unwrap(), None);
        assert_eq!(read(&lib_text(&setup_group("cons_gd", RISE, FALL).replace("setup_falling", "hold_falling"))).unwrap(), None);
        assert_eq!(read(&lib_text(&setup_group("cons_gd", RISE, FALL).replace("\"GATE\"", "\"CLK\""))).unwrap(), None);
    }

    #[test]
    fn garbled_or_incomplete_setup_is_an_error() {
        let g = setup_group("cons_gd", RISE, FALL);
        for (bad, what) in [
            (g.replace(RISE, r#""0.11, 0.12", "0.21, 0.22, 0.23", "0.31, 0.32, 0.33""#), "8 values for a 3x3 table"),
            (g.replace(FALL, r#""-0.05, x, 0.07", "0.15, 0.16, 0.17", "0.25, 0.26, 0.27""#), "'x' is not a number"),
            (g.replace("fall_constraint", "fall_whatever"), "fall_constraint: missing"),
            (g.replace("\"cons_gd\"", "\"nope\""), "template 'nope' is not defined"),
            (g.replace("0.02, 0.4, 1.2", "0.4, 0.02, 1.2"), "not increasing"),
            (format!("{g}{g}"), "2 such groups"),
        ] {
            let e = read(&lib_text(&bad)).unwrap_err();
            assert!(e.contains(what), "{what}: {e}");
        }
        let text = lib_text(&g).replace("variable_2 : \"constrained_pin_transition\";\n        index_1(\"1, 2, 3\");\n        index_2(\"1, 2, 3\");\n    }\n    lu_table_template (\"cons_dg\")", "variable_2 : \"input_net_transition\";\n        index_1(\"1, 2, 3\");\n        index_2(\"1, 2, 3\");\n    }\n    lu_table_template (\"cons_dg\")");
        assert!(read(&text).unwrap_err().contains("are not related_pin_transition and constrained_pin_transition"));
        let e = read(&lib_text(&g).replace("pin (\"D\")", "pin (\"E\")")).unwrap_err();
        assert!(e.contains("no pin D"), "{e}");
    }

    fn tables() -> Vec<SetupTable> {
        read(&lib_text(&setup_group("cons_gd", RISE, FALL))).unwrap().unwrap()
    }

    /// The written setup against the least captured one: written below it
    /// by 0.99 of the limit passes, by 1.01 fails; above it by any amount
    /// passes; one point failing among the 18 is the only miss; each with
    /// the limit's absolute term (near zero) and its relative one.
    #[test]
    fn written_setup_against_the_capture_boundary() {
        let t = tables();
        let tol = PROJECT_TOLERANCES.delay;
        let written: Vec<f64> = setup_points(&t).iter().map(|p| t.iter().find(|x| x.edge == p.edge).unwrap().values[p.point.0][p.point.1]).collect();
        // Every boundary 30 ps under the written value: all pass.
        let b: Vec<f64> = written.iter().map(|w| w - 30e-12).collect();
        assert!(judge_setup(&t, &b, tol).iter().all(|f| f.verdict == SetupVerdict::Pass));
        // One point's boundary above its written value: fall (0,0) is
        // -50 ps (the absolute term rules), rise (2,1) 0.32 ns (the relative).
        for (k, edge, pt) in [(9usize, DataEdge::Fall, (0usize, 0usize)), (7, DataEdge::Rise, (2, 1))] {
            for (m, ok) in [(0.99, true), (1.01, false)] {
                let mut b = b.clone();
                // The boundary x with x - m * limit(x) = written.
                let w = written[k];
                let mut x = w;
                for _ in 0..50 {
                    x = w + m * tol.limit(x);
                }
                b[k] = x;
                let f = judge_setup(&t, &b, tol);
                let bad: Vec<_> = f.iter().filter(|f| f.verdict == SetupVerdict::Fail).collect();
                if ok {
                    assert!(bad.is_empty(), "{edge:?} {pt:?} {m}: {bad:?}");
                } else {
                    assert_eq!(bad.len(), 1, "{bad:?}");
                    assert_eq!((bad[0].edge, bad[0].point), (Some(edge), Some(pt)));
                    assert!(bad[0].reason.contains("keeps the old value"), "{}", bad[0].reason);
                }
            }
        }
        // Rise and fall tables swapped, each point judged against its own
        // edge's boundary (10 ps under that edge's true written value): the
        // fall values written as rise_constraint lie 60 ps or more under the
        // rise boundaries and fail at all nine points; the rise values
        // written as fall_constraint lie above the fall boundaries and pass.
        let swapped: Vec<SetupTable> = t.iter().map(|x| SetupTable { edge: if x.edge == DataEdge::Rise { DataEdge::Fall } else { DataEdge::Rise }, ..x.clone() }).collect();
        let truth = |e: DataEdge, p: (usize, usize)| t.iter().find(|x| x.edge == e).unwrap().values[p.0][p.1] - 10e-12;
        let bs: Vec<f64> = setup_points(&swapped).iter().map(|p| truth(p.edge, p.point)).collect();
        let f = judge_setup(&swapped, &bs, tol);
        let bad: Vec<_> = f.iter().filter(|f| f.verdict == SetupVerdict::Fail).collect();
        assert_eq!(bad.len(), 9);
        assert!(bad.iter().all(|f| f.edge == Some(DataEdge::Rise)));
        let b: Vec<f64> = written.iter().map(|w| w - 10e-12).collect();
        // A count mismatch is a failure, not a pass.
        let f = judge_setup(&t, &b[..17], tol);
        assert_eq!(f.len(), 1);
        assert_eq!(f[0].verdict, SetupVerdict::Fail);
    }

    #[test]
    fn narrowing_keeps_the_boundary_above_every_failure() {
        // Monotone: not captured below 0.3, captured from 0.4.
        let tried = [(0.1, false), (0.2, false), (0.3, false), (0.4, true), (0.5, true)];
        assert_eq!(narrow(0.0, 0.6, &tried), (0.3, 0.4));
        let mut rev = tried;
        rev.reverse();
        assert_eq!(narrow(0.0, 0.6, &rev), (0.3, 0.4), "either order of the candidates");
        // A capture below a failure does not count: the bracket is above
        // the greatest failure.
        assert_eq!(narrow(0.0, 0.6, &[(0.1, true), (0.2, false), (0.3, true), (0.4, false), (0.5, true)]), (0.4, 0.5));
        assert_eq!(narrow(0.0, 0.6, &[(0.5, true), (0.4, false), (0.1, true)]), (0.4, 0.5));
        // None captured: the upper end stays; all captured: the lower does.
        assert_eq!(narrow(0.0, 0.6, &[(0.1, false), (0.5, false)]), (0.5, 0.6));
        assert_eq!(narrow(0.0, 0.6, &[(0.1, true), (0.5, true)]), (0.0, 0.1));
        // Captured: within SETTLED of the new value, either edge.
        let vdd = 1.8;
        assert!(captured(vdd * (1.0 - 0.99 * SETTLED), DataEdge::Rise, vdd) && !captured(vdd * (1.0 - 1.01 * SETTLED), DataEdge::Rise, vdd));
        assert!(captured(vdd * 0.99 * SETTLED, DataEdge::Fall, vdd) && !captured(vdd * 1.01 * SETTLED, DataEdge::Fall, vdd));
        assert!(!captured(0.0, DataEdge::Rise, vdd) && !captured(vdd, DataEdge::Fall, vdd));
    }

    /// A runner that answers every setup deck from a threshold per point:
    /// the candidate's setup (read from the deck's own comment) captured
    /// when at or above it.
    fn mock_runner<'a>(s: &'a Setup, threshold: &'a dyn Fn(&str) -> f64, calls: &'a std::cell::Cell<usize>) -> impl FnMut(Vec<Job>) -> Result<BTreeMap<JobLabel, Records>, String> + 'a {
        move |jobs: Vec<Job>| {
            calls.set(calls.get() + 1);
            let vdd = s.cond.vdd;
            let mut by = BTreeMap::new();
            for j in jobs {
                let mut r = Records::new();
                let lines: Vec<&str> = j.deck.lines().collect();
                for (n, line) in lines.iter().enumerate() {
                    let Some(rest) = line.strip_prefix("* setup of a ") else { continue };
                    let rises = rest.starts_with("rising");
                    let k: usize = rest.split("candidate ").nth(1).unwrap().split(':').next().unwrap().parse().unwrap();
                    let sv: f64 = lines[n + 1].split("setup ").nth(1).unwrap().split(' ').next().unwrap().parse().unwrap();
                    let key = j.expected.iter().find(|e| e.contains(&format!(".{k}.q")) && e.starts_with(&format!("setup.{}.", if rises { "rise" } else { "fall" }))).unwrap();
                    let pt = key.split('.').take(4).collect::<Vec<_>>().join(".");
                    let cap = sv >= threshold(&pt);
                    r.insert(key.clone(), if cap == rises { vdd } else { 0.0 });
                }
                by.insert(j.label, r);
            }
            Ok(by)
        }
    }

    #[test]
    fn setup_search_finds_each_points_boundary() {
        let s = setup();
        let t = tables();
        let points = setup_points(&t);
        // Unequal thresholds per point and edge.
        let thr = |pt: &str| {
            let v: Vec<&str> = pt.split('.').collect();
            let (g, d): (f64, f64) = (v[2].parse().unwrap(), v[3].parse().unwrap());
            if v[1] == "rise" { 80e-12 + 13.7e-12 * g + 21.1e-12 * d } else { -60e-12 + 47.3e-12 * g - 3.1e-12 * d }
        };
        let calls = std::cell::Cell::new(0);
        let b = setup_boundaries(&s, cell(), &points, &mut mock_runner(&s, &thr, &calls)).unwrap();
        assert_eq!(calls.get(), SETUP_ROUNDS + 1);
        for (p, b) in points.iter().zip(&b) {
            let want = thr(&p.key());
            // The least captured candidate: at or above the threshold, by
            // less than the last round's step (0.04 ps).
            assert!(*b >= want && *b - want < 0.05e-12, "{p:?}: {b:e} vs {want:e}");
        }
        // A point whose capture the range does not bracket is an error.
        let never = |_: &str| 3e-9;
        let e = setup_boundaries(&s, cell(), &points, &mut mock_runner(&s, &never, &calls)).unwrap_err();
        assert!(e.contains("does not bracket the capture (captured at the least setup: false, at the greatest: false)"), "{e}");
        let always = |_: &str| -2e-9;
        let e = setup_boundaries(&s, cell(), &points, &mut mock_runner(&s, &always, &calls)).unwrap_err();
        assert!(e.contains("captured at the least setup: true"), "{e}");
        // A failed run fails the search; a missing record too.
        let e = setup_boundaries(&s, cell(), &points, &mut |_| Err("ngspice failed".to_string())).unwrap_err();
        assert_eq!(e, "ngspice failed");
        let e = setup_boundaries(&s, cell(), &points, &mut |jobs: Vec<Job>| Ok(jobs.into_iter().map(|j| (j.label, Records::new())).collect())).unwrap_err();
        assert!(e.contains("missing"), "{e}");
        // The decks: PWL, the enable high from the start, one tran per
        // candidate, the output read at the end.
        let (deck, expected) = setup_deck(&s, cell(), &points[0], 0, &[0.0, 1e-10]);
        assert_eq!(deck.matches("\ntran ").count(), 2);
        assert!(deck.contains("alter @vgate[pwl] = [ 0.000000e0 1.800000e0 "));
        assert!(deck.contains("alter @vd[pwl] = [ 0.000000e0 0.000000e0 "), "a rising data edge from 0");
        assert_eq!(expected, vec!["setup.rise.0.0.r0.0.q".to_string(), "setup.rise.0.0.r0.1.q".into()]);
    }

    /// Without a setup_falling group the check is not built and runs
    /// nothing; with one it judges every point.
    #[test]
    fn setup_check_not_built_or_judged() {
        let s = setup();
        let never = |_: &str| 0.0;
        let calls = std::cell::Cell::new(0);
        let (g, h) = crate::liberty::parse_library(&lib_text(""), "t").unwrap();
        let f = setup_check(&s, cell(), &g, &h, &mut mock_runner(&s, &never, &calls)).unwrap();
        assert_eq!(calls.get(), 0);
        assert_eq!(f.len(), 1);
        assert_eq!(f[0].verdict, SetupVerdict::NotBuilt);
        assert!(f[0].reason.starts_with("not built"), "{}", f[0].reason);
        let (g, h) = crate::liberty::parse_library(&lib_text(&setup_group("cons_gd", RISE, FALL)), "t").unwrap();
        // Captured from 100 ps everywhere: the fall values under it fail
        // ((0,0) -50 ps, (0,1) 60 ps, (0,2) 70 ps), the rest pass.
        let thr = |_: &str| 100e-12;
        let f = setup_check(&s, cell(), &g, &h, &mut mock_runner(&s, &thr, &calls)).unwrap();
        assert_eq!(f.len(), 18);
        let bad: Vec<_> = f.iter().filter(|f| f.verdict == SetupVerdict::Fail).map(|f| (f.edge.unwrap(), f.point.unwrap())).collect();
        assert_eq!(bad, vec![(DataEdge::Fall, (0, 0)), (DataEdge::Fall, (0, 1)), (DataEdge::Fall, (0, 2))]);
        let (g, h) = crate::liberty::parse_library(&lib_text(&setup_group("cons_gd", RISE, "\"1, 2\"")), "t").unwrap();
        assert!(setup_check(&s, cell(), &g, &h, &mut mock_runner(&s, &thr, &calls)).unwrap_err().contains("2 values for a 3x3 table"));
    }
}
