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
use super::{arc_items, cap_items, cell_deck, dut_ports, edge_items, finish, getter, hold_items, hold_part, input_charge_lines, label, records_of, timing_deck, timing_part, CapOutput, Independent, Item, LeakItem, SETTLED, TRAN_OPTIONS};
use crate::cells::{ArcKind, CellDef, HoldSpec, Latch};
use crate::deck::template::fill;
use crate::deck::{hold_load, num, ramp_time};
use crate::sim::characterise::Setup;
use crate::sim::ngspice::JobLabel;
use crate::sim::pool::Job;
use crate::sim::Records;
use std::collections::BTreeMap;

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

fn latch_of(cell: &CellDef) -> &Latch {
    cell.latch.as_ref().expect("a latch")
}

/// The PWL sources of a latch deck (their points are set per tran), and
/// the instance with its output loaded by `load` (None: unloaded).
fn latch_sources(l: &Latch) -> String {
    let (d, g) = (l.data_in.to_lowercase(), l.enable.to_lowercase());
    format!("v{d} {d} 0 pwl(0 0 1 0)\nv{g} {g} 0 pwl(0 0 1 0)")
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
        let tr = ramp_time(slew, c);
        let w = window(tr, load);
        // Write 1: the enable up, the output rises and settles, down.
        let t_w = T_WRITE + FAST + window(FAST, load);
        let td1 = t_w + FAST + SETTLE;
        let t1 = td1 + FAST + SETTLE;
        let t1_end = t1 + w;
        let td2 = t1_end + FAST + SETTLE;
        let t2 = td2 + FAST + SETTLE;
        let t2_end = t2 + w;
        let en = pwl(&[(0.0, 0.0), (T_WRITE, 0.0), (T_WRITE + FAST, vdd), (t_w, vdd), (t_w + FAST, 0.0), (t1, 0.0), (t1 + tr, vdd), (t1_end, vdd), (t1_end + FAST, 0.0), (t2, 0.0), (t2 + tr, vdd)]);
        let data = pwl(&[(0.0, vdd), (td1, vdd), (td1 + FAST, 0.0), (td2, 0.0), (td2 + FAST, vdd)]);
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

/// The windows of a latch holding vector's tran: the first edge at t1, the
/// second at t2, the end at t3; the write pulse's fall at t_w.
struct HoldTimes {
    tr: f64,
    t_w: f64,
    t1: f64,
    t2: f64,
    t3: f64,
}

fn hold_times(setup: &Setup, slew: f64, load: f64) -> HoldTimes {
    let tr = ramp_time(slew, &setup.cond);
    let w = window(tr, load);
    let t_w = T_WRITE + FAST + window(FAST, load);
    let t1 = t_w + FAST + SETTLE;
    HoldTimes { tr, t_w, t1, t2: t1 + w, t3: t1 + 2.0 * w }
}

/// Which input edge each window of a latch holding vector's tran holds:
/// the data leaves the stored value first (rises from a stored 0, falls
/// from a stored 1); the enable rises first (the cell deck closes it
/// first). (first window's key suffix, second's).
fn hold_edge_order(l: &Latch, h: &HoldSpec) -> (&'static str, &'static str) {
    let q = h.stored.expect("a latch's holding vector has its state");
    if h.pin == l.data_in && q {
        ("infall", "inrise")
    } else {
        ("inrise", "infall")
    }
}

fn latch_hold_deck(setup: &Setup, cell: &CellDef, h: &HoldSpec) -> (String, Vec<String>) {
    let l = latch_of(cell);
    let c = &setup.cond;
    let grid = &setup.grids[cell.name];
    let vdd = c.vdd;
    let q = h.stored.expect("a latch's holding vector has its state");
    let vq = if q { vdd } else { 0.0 };
    let load = hold_load(grid);
    let out = cell.output.to_lowercase();
    let mut body = String::new();
    let mut expected = Vec::new();
    for i in super::hold_check_slews(grid) {
        let slew = grid.slews[i];
        let t = hold_times(setup, slew, load);
        let write = [(0.0, 0.0), (T_WRITE, 0.0), (T_WRITE + FAST, vdd), (t.t_w, vdd), (t.t_w + FAST, 0.0)];
        let (en, data, sequence) = if h.pin == l.data_in {
            let d = pwl(&[(0.0, vq), (t.t1, vq), (t.t1 + t.tr, vdd - vq), (t.t2, vdd - vq), (t.t2 + t.tr, vq)]);
            (pwl(&write), d, format!("The enable stays low; {} leaves the stored value at {} and comes back at {}.", l.data_in, num(t.t1), num(t.t2)))
        } else {
            let mut e = write.to_vec();
            e.extend([(t.t1, 0.0), (t.t1 + t.tr, vdd), (t.t2, vdd), (t.t2 + t.tr, 0.0)]);
            (pwl(&e), pwl(&[(0.0, vq), (1.0, vq)]), format!("{} stays at the stored value; the enable rises at {} and falls at {}.", l.data_in, num(t.t1), num(t.t2)))
        };
        let (e1, e2) = hold_edge_order(l, h);
        let (key_1, key_2, key_c) = (format!("hold.{}.{i}.{e1}", h.id()), format!("hold.{}.{i}.{e2}", h.id()), format!("hold.{}.{i}.cycle", h.id()));
        let mut qin = input_charge_lines(cell, &key_1, t.t1, t.t2, "_1", &mut expected);
        qin.push_str(&input_charge_lines(cell, &key_2, t.t2, t.t3, "_2", &mut expected));
        body.push_str(&fill(
            LATCH_HOLD,
            &[
                ("LABEL", h.label()),
                ("OUTPUT", out.clone()),
                ("LEVEL", (if h.out { "high" } else { "low" }).to_string()),
                ("I", i.to_string()),
                ("TR", num(t.tr)),
                ("SLEW", num(slew)),
                ("LOAD", num(load)),
                ("ENABLE", l.enable.to_string()),
                ("DATA", l.data_in.to_string()),
                ("PIN", h.pin.to_string()),
                ("SEQUENCE", sequence),
                ("EN_LC", l.enable.to_lowercase()),
                ("DATA_LC", l.data_in.to_lowercase()),
                ("EN_PWL", en),
                ("DATA_PWL", data),
                ("T_W", num(t.t_w)),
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
    let deck = cell_deck(
        setup,
        cell,
        &format!("{} input-pin power {}: {} held {}", cell.name, h.label(), cell.output, if h.out { "high" } else { "low" }),
        "PWL sources, Gear integration; the stored value written by an enable pulse; energy of each edge from the ground-side current, and the supply's over the whole pulse.",
        TRAN_OPTIONS,
        &instances,
        &latch_sources(l),
        &body,
    );
    (deck, expected)
}

/// The leakage of every consistent state by a transient that holds it.
fn latch_leak_deck(setup: &Setup, cell: &CellDef) -> (String, Vec<String>) {
    let l = latch_of(cell);
    let vdd = setup.cond.vdd;
    let lv = |b: bool| if b { vdd } else { 0.0 };
    let mut body = String::new();
    let mut expected = Vec::new();
    let t_w = T_WRITE + FAST + SETTLE;
    for (k, (_, when)) in cell.leakage_states().iter().enumerate() {
        let (d, g, q) = cell.latch_states(l)[k];
        // The enable pulse writes q; with the enable low at the state the
        // data then goes to the state's value.
        let (en, data, sequence) = if g {
            (pwl(&[(0.0, 0.0), (T_WRITE, 0.0), (T_WRITE + FAST, vdd)]), pwl(&[(0.0, lv(q)), (1.0, lv(q))]), format!("{} at {} and the enable up at {} s (transparent: the state is the data's), held.", l.data_in, u8::from(q), num(T_WRITE)))
        } else {
            let td = t_w + FAST + SETTLE;
            (
                pwl(&[(0.0, 0.0), (T_WRITE, 0.0), (T_WRITE + FAST, vdd), (t_w, vdd), (t_w + FAST, 0.0)]),
                pwl(&[(0.0, lv(q)), (td, lv(q)), (td + FAST, lv(d))]),
                format!("{} at {} while an enable pulse writes it ({} to {} s), then {} at {}, held.", l.data_in, u8::from(q), num(T_WRITE), num(t_w), l.data_in, u8::from(d)),
            )
        };
        body.push_str(&fill(
            LATCH_LEAK,
            &[
                ("K", k.to_string()),
                ("WHEN", when.clone()),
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
    for arc in cell.arcs() {
        if arc.kind != ArcKind::RisingEdge {
            items.extend(arc_items(setup, cell, &arc, by_job)?);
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
    }
    for pin in &cell.inputs {
        let out = if *pin == l.enable { CapOutput::Held(true) } else { CapOutput::Follows };
        items.extend(cap_items(setup, cell, pin, &super::cap_sides(cell, pin), out, by_job)?);
    }
    for h in cell.holds() {
        items.extend(hold_items(setup, cell, &h, by_job)?);
    }
    let part = "independent leakage";
    let r = records_of(cell, part, by_job)?;
    let get = getter(cell, part, r);
    let mut leakage = Vec::new();
    for (k, (_, when)) in cell.leakage_states().iter().enumerate() {
        let want = cell.state_output(k);
        let out = get(&format!("leak.s{k}.out"))?;
        if (out - if want { vdd } else { 0.0 }).abs() > SETTLED * vdd {
            return Err(format!("cell {} leakage state {when}: the output is {out:.4} V at the end of the hold, not the state's {} (the stored value did not hold)", cell.name, u8::from(want)));
        }
        let i = get(&format!("leak.s{k}"))?;
        if !(i > 0.0) {
            return Err(format!("cell {} leakage state {when}: mean VGND current {i:e} A is not positive", cell.name));
        }
        leakage.push(LeakItem { when: when.clone(), power: vdd * i });
    }
    finish(cell, vdd, items, leakage)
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
mod tests {
    use super::*;

    /// Not a test: writes the characterised Liberty of the cells in the
    /// results file $IRSMITH_RESULTS into the folder $IRSMITH_LIB_DIR, as
    /// `predict` writes a cell (its header from the kit's, its area from the
    /// kit's LEF), so that the entries gate can be run on a nominal library
    /// made of the cell deck's own values. Run by hand with --ignored.
    #[test]
    #[ignore]
    fn write_characterised_liberty() {
        let (Ok(results), Ok(dir)) = (std::env::var("IRSMITH_RESULTS"), std::env::var("IRSMITH_LIB_DIR")) else { return };
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        crate::cells::init(root).ok();
        let kit = crate::deck::Kit::locate("sky130A").unwrap();
        let (_, header) = crate::liberty::read_library(&kit.liberty_tt).unwrap();
        for r in crate::flow::read_results(std::path::Path::new(&results)).unwrap() {
            let def = crate::cells::find(&r.cell).unwrap();
            let name = crate::predict::liberty_out::library_name(def.name, &header, None).unwrap();
            let lib = crate::predict::liberty_out::cell_library(&name, def, &r, &header, Some(def.area_um2(&kit).unwrap()), &[]);
            std::fs::write(std::path::Path::new(&dir).join(format!("{}.lib", def.name)), lib.to_string()).unwrap();
        }
    }

    /// Not a test: runs the independent decks of dlxtp_1 (cache
    /// $IRSMITH_CACHE, 3 workers) and prints each finding against the
    /// Liberty $IRSMITH_LIB_DIR/dlxtp_1.lib. Run by hand with --ignored.
    #[test]
    #[ignore]
    fn print_latch_findings() {
        use crate::sim::cache::Cache;
        use crate::sim::pool::Pool;
        let (Ok(dir), Ok(cache)) = (std::env::var("IRSMITH_LIB_DIR"), std::env::var("IRSMITH_CACHE")) else { return };
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        crate::cells::init(root).ok();
        let kit = crate::deck::Kit::locate("sky130A").unwrap();
        let def = crate::cells::find("dlxtp_1").unwrap();
        let (ours, _, _) = Setup::from_kit(kit, root, vec![def]).unwrap();
        let s = super::super::kit_netlist_setup(&ours).unwrap();
        let pool = Pool { workers: 3, run_root: std::path::Path::new(&dir).join("runs"), cache: Cache::new(std::path::Path::new(&cache)), progress: false };
        let (mut v, stats) = super::super::run_independent_cells(&[(&s, def)], &pool).unwrap_or_else(|e| panic!("{e}"));
        println!("{stats:?}");
        let ind = v.pop().unwrap();
        let (g, h) = crate::liberty::read_library(&std::path::Path::new(&dir).join("dlxtp_1.lib")).unwrap();
        let cell = crate::liberty::read_cell(&g, &h, "dlxtp_1").unwrap();
        let f = super::super::compare(&ind, |l, q, p| crate::check::sim_gates::liberty_value(def, &cell, l, q, p), &super::super::PROJECT_TOLERANCES);
        for x in &f {
            println!("{:?} {} {} {:?} lib {:?} ind {:e} err/lim {:.3} {}", x.verdict, x.label(), x.quantity, x.point, x.liberty, x.independent, x.error.map(|e| e / x.limit).unwrap_or(f64::NAN), x.reason);
        }
        for (q, r) in crate::check::sim_gates::worst_by_quantity(&f) {
            println!("worst {q} {r:.3}");
        }
    }

    /// Not a test: the least captured setup of dlxtp_1 at slews of 0.01,
    /// 0.5 and 1.5 ns of either pin, each data edge (cache $IRSMITH_CACHE,
    /// 3 workers), printed. Run by hand with --ignored.
    #[test]
    #[ignore]
    fn print_setup_boundaries() {
        use crate::sim::cache::Cache;
        use crate::sim::pool::Pool;
        let (Ok(dir), Ok(cache)) = (std::env::var("IRSMITH_LIB_DIR"), std::env::var("IRSMITH_CACHE")) else { return };
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        crate::cells::init(root).ok();
        let kit = crate::deck::Kit::locate("sky130A").unwrap();
        let def = crate::cells::find("dlxtp_1").unwrap();
        let (ours, _, _) = Setup::from_kit(kit, root, vec![def]).unwrap();
        let s = super::super::kit_netlist_setup(&ours).unwrap();
        let pool = Pool { workers: 3, run_root: std::path::Path::new(&dir).join("runs"), cache: Cache::new(std::path::Path::new(&cache)), progress: false };
        let slews = vec![0.01e-9, 0.5e-9, 1.5e-9];
        let tables: Vec<SetupTable> = [DataEdge::Rise, DataEdge::Fall].iter().map(|e| SetupTable { edge: *e, enable_slews: slews.clone(), data_slews: slews.clone(), values: vec![vec![0.0; 3]; 3] }).collect();
        let points = setup_points(&tables);
        let t0 = std::time::Instant::now();
        let b = setup_boundaries(&s, def, &points, &mut pool_runner(&pool)).unwrap_or_else(|e| panic!("{e}"));
        for (p, b) in points.iter().zip(&b) {
            println!("{} {:?} enable {:e} data {:e}: captured from {:.4e} s", p.edge.name(), p.point, p.enable_slew, p.data_slew, b);
        }
        println!("wall {:.1} s", t0.elapsed().as_secs_f64());
    }
}
