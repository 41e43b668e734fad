//! Independent measurements of every Liberty entry type at the nominal point,
//! each made another way than the cell deck (decks/cell.sp), and their
//! comparison with the Liberty values. The timing and output-power entries
//! are measured per arc (every sensitising side vector of every input,
//! `CellDef::arcs`), the input-pin power per holding vector
//! (`CellDef::holds`), the capacitances per pin.
//!
//! - cell_rise/cell_fall, rise/fall_transition: a PWL input (not PULSE) of the
//!   same 20-80 % slew, Gear integration, the side inputs at the arc's
//!   vector, crossing times from `when` measures; delays and slews are
//!   computed here from the crossing times. The rising input edge is a tran
//!   of its own from the settled state; the falling one is measured after a
//!   rising one, in the cycle's tran, as the cell deck orders its edges: a
//!   node that no device drives while the input is high (xnor2_1's PMOS
//!   stack node on arc B when A) keeps the charge the rising edge left on
//!   it, and its DC value in a tran of its own made xnor2_1's cell_fall 4 %
//!   slower there. The output edge that follows an input edge is the
//!   function's: on a positive-unate arc the output rises after the input
//!   rises, so cell_rise is measured from the input's rising edge.
//! - rise_power/fall_power: from the ground-side current, not the supply's.
//!   By charge conservation the charge VPWR gave is what left through
//!   VGND/VNB plus what the load took (C times its actual voltage change)
//!   less what the input sources pushed in (gate charge that left through
//!   the supply rails); E = VDD*Q - the cell deck's share of C*V^2.
//! - cycle_energy: one tran with both edges; the VPWR energy over the cycle
//!   must equal rise_power + fall_power + C*V^2 whatever the split. The
//!   same tran gives the falling edge from the ground side, so for that
//!   edge this checks the charge balance (the supply's current against the
//!   ground's, the load's and the inputs'), not a second simulation.
//! - input-pin power (input_rise_power, input_fall_power: the rise_power and
//!   fall_power of the input pin's internal_power group with that `when`):
//!   the same charge balance over each input edge's window with the side
//!   inputs at the holding vector, the output held and loaded with the
//!   grid's smallest load as in the cell deck, the input rising from the
//!   settled state and falling after it (as above: nand3_1 B when !A&!C has
//!   two such nodes, and its fall energy was 22-27 % higher from their DC
//!   value); E = VDD*Q, nothing subtracted (the output does not switch). The
//!   output must start and end each window at the function's level and
//!   never leave it by half the supply.
//! - input_cycle_energy, per holding vector and slew: VPWR's own energy over
//!   the whole tran (both edges) against the written input rise_power +
//!   fall_power, which must add up to it whatever their split, as
//!   cycle_energy does for an arc.
//! - capacitance: small-signal input admittance, C = Im(Y)/(2 pi f), at a
//!   few frequencies at each bias of a DC sweep of the pin over 0..VDD with
//!   the side inputs at the pin's first arc's vector (the cell deck's pin
//!   capacitance comes from that arc); the output follows the DC transfer,
//!   so Miller feedback is included. Its mean over the sweep is the
//!   quasi-static charge for a full swing over VDD.
//! - rise/fall_capacitance: a constant current charges (discharges) the pin
//!   from one rail; the time it takes to reach the other rail times the
//!   current is the charge of the full swing, over VDD. The full swing, not
//!   20-80 %: the Liberty value is the charge of the whole edge, and most of
//!   the Miller charge falls inside 20-80 %, so a 20-80 % figure is larger.
//!   Side inputs as for capacitance.
//! - timing_sense, per arc: the sign of the output change between the pin's
//!   two DC levels with the side inputs at the arc's vector, by `op` (-1
//!   negative_unate, +1 positive_unate).
//! - leakage: the VGND+VNB current at each state by `op`, with gmin and
//!   abstol a thousand and a hundred times finer than the cell deck's.
//! - cell_leakage_power: the mean over the states of those leakage decks.
//! - max_capacitance: the greatest load at which the timing decks ran and
//!   found the output settled at its function's levels (the decks check
//!   every edge; an unsettled one is an error, never a value).
//!
//! A latch (dlxtp_1) has decks of its own (the `latch` module,
//! independent_latch.rs): the same quantities, its enable's rising_edge arc,
//! the hidden power of its data pin, the leakage of each stored state by a
//! transient, and the setup time.
//!
//! Every deck here simulates the kit's own transistor netlist of the cell
//! (read in place from its sky130_fd_sc_hd.spice, `kit_netlist_setup`), not
//! ours from cells/: the Liberty comes from our netlist, so a netlist that
//! differs from the kit cell it is sized like shows as a value.
use crate::cells::{ArcSpec, CellDef, HoldSpec};
use crate::deck::template::fill;
use crate::deck::{hold_load, num, ramp_time, Grid};
use crate::point::Coded;
use crate::sim::characterise::Setup;
use crate::validate::written::input_power_table;
use crate::sim::ngspice::JobLabel;
use crate::sim::pool::{Job, Pool};
use crate::sim::result::CellResult;
use crate::sim::Records;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// The latch's decks and values (dlxtp_1), and the setup-time check.
#[path = "independent_latch.rs"]
pub mod latch;

pub const CELL: &str = include_str!("../../decks/check_cell.sp");
pub const EDGE: &str = include_str!("../../decks/check_edge.sp");
pub const CYCLE: &str = include_str!("../../decks/check_cycle.sp");
pub const ACBIAS: &str = include_str!("../../decks/check_acbias.sp");
pub const LEAK: &str = include_str!("../../decks/check_leak.sp");
pub const CCAP: &str = include_str!("../../decks/check_ccap.sp");
pub const HOLD: &str = include_str!("../../decks/check_hold.sp");
pub const SENSE: &str = include_str!("../../decks/check_sense.sp");

/// Simulator options of the transient and AC decks: the cell deck's
/// tolerances (which held delays within 0.3 % of a 0.05 ps fixed step) with
/// Gear integration in place of its trapezoidal rule. gmin is 1e-15 S here
/// and 1e-18 S in the cell deck: on the input-pin power deck of nand3_1 A
/// when B&!C, whose inner stack nodes only leakage holds, the energy moved
/// by 0.01 % between the two.
pub(super) const TRAN_OPTIONS: &str = "gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-7 trtol=1 chgtol=1e-17 method=gear";
/// Leakage: gmin 1e-15 S on each junction is 1.8 fA at 1.8 V, several
/// percent of the smallest states (about 30 fA); 1e-18 S leaves under 0.1 %.
pub(super) const LEAK_OPTIONS: &str = "gmin=1e-18 abstol=1e-17 reltol=1e-5 vntol=1e-8";

/// AC frequencies (Hz): a decade apart and low, so that the three agree
/// (checked) if the measurement is quasi-static. Low because the node
/// between two series NMOS, with both nearly off, has a pole near 10-100 kHz:
/// on nand2_1 pin B the mean capacitance is 0.8 % lower at 100 kHz than at
/// 10 Hz, and 0.04 % lower at 1 kHz. Lower still for xnor2_1 pin B with A
/// low: the kit cell's node a_129_47# sits between two NMOS that are both
/// off while B is low (A's to ground, B's to the NAND node a_47_47#), held
/// only by leakage, and the mean is 0.09 % higher at 100 Hz and 1.6 % higher at
/// 1 kHz than at 10 Hz; from 0.01 Hz to 10 Hz it moves by under 0.001 %
/// (ngspice runs of that deck at each decade).
pub const AC_F_LO: f64 = 0.1;
pub const AC_F_HI: f64 = 10.0;
pub const AC_FREQS: usize = 3;
/// Bias steps of the pin's DC sweep: 5 mV at 1.8 V, fine enough for the
/// narrow Miller peak at the switching point (checked against 2.5 mV: the
/// mean moved by under 0.05 %).
pub const AC_STEPS: usize = 360;
/// Largest spread allowed between the AC frequencies' means.
pub const AC_QUASI_STATIC_SPREAD: f64 = 0.005;
/// Constant-current drive: the current is set from the pin's gate area so
/// that the full swing takes about CCAP_SWING_S; the tran runs three times
/// as long. Slow enough that a 0.5 fF-loaded output follows the pin: the
/// Miller current of the moving gate, through the pull-up or pull-down
/// that holds the output, keeps the output off its rail while the pin still
/// moves. At 1 ns that offset was 21 mV (1.2 % of VDD, past SETTLED) when
/// the pin reached the rail on o21ai_1 A2 and xnor2_1 B, whose pull-up is
/// two PMOS in series, and the charge was short by that Miller part (0.5 %
/// of o21ai_1 A2's fall_capacitance); at 3 ns it is at most 7 mV.
pub const CCAP_SWING_S: f64 = 3e-9;
/// Rough gate capacitance per um^2 (F) for that estimate only: Cox of the
/// 4.15 nm oxide plus overlaps, not a measured value.
const CCAP_EST_F_PER_UM2: f64 = 10e-15;
/// A settled output is within this fraction of VDD of its rail.
pub const SETTLED: f64 = 0.01;
/// A held output (input-pin power) never moves further than this fraction
/// of VDD from its level during the input edge: the cell deck's criterion
/// (src/sim/result.rs), so that a glitch that a following gate would read
/// as the other level is an error, and the coupling bump of a held output
/// is not (0.17 V above VDD at the smallest load on nand3_1 A when B&!C).
pub const HELD: f64 = 0.5;

/// The grid points checked on each arc: the four table corners and the
/// centre.
pub fn check_points(grid: &Grid) -> Vec<(usize, usize)> {
    let (a, b) = (grid.slews.len() - 1, grid.loads.len() - 1);
    vec![(0, 0), (0, b), (a, 0), (a, b), (a / 2, b / 2)]
}

/// The slew points checked on each holding vector (the input-pin power is
/// a table over the input transition only): the slews of the check points,
/// each once, in grid order; the load is the cell deck's (`hold_load`).
pub fn hold_check_slews(grid: &Grid) -> Vec<usize> {
    let mut v: Vec<usize> = check_points(grid).into_iter().map(|(i, _)| i).collect();
    v.sort_unstable();
    v.dedup();
    v
}

/// One independently measured value, in SI units.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Item {
    /// The input pin (Liberty related_pin, the capacitance's pin or the pin
    /// of an input-pin power); the output pin for max_capacitance; empty
    /// for cell_leakage_power, an attribute of the cell.
    pub pin: String,
    /// The side inputs' vector as a Liberty `when` ("A1&!A2") of an arc's
    /// or a holding vector's item; None for a pin's capacitance, a cell
    /// attribute and the arc of a one-input cell.
    #[serde(default)]
    pub when: Option<String>,
    /// Liberty's name: cell_rise, cell_fall, rise_transition,
    /// fall_transition, rise_power, fall_power, cycle_energy, capacitance,
    /// rise_capacitance, fall_capacitance, timing_sense (-1/+1),
    /// max_capacitance or cell_leakage_power; input_rise_power and
    /// input_fall_power for the rise_power and fall_power of the input
    /// pin's internal_power group (input-pin power), input_cycle_energy for
    /// their sum.
    pub quantity: String,
    /// Grid point (index_1, index_2) of table quantities; (slew point, 0)
    /// for input-pin power, a table over the input transition only.
    pub point: Option<(usize, usize)>,
    /// The load at that point (F): cycle_energy needs C*V^2.
    pub load: Option<f64>,
    pub value: f64,
}

impl Item {
    /// The arc or holding vector ("B1 when A1&!A2"), or the pin alone.
    pub fn label(&self) -> String {
        crate::cells::label_with_when(&self.pin, &self.when)
    }
}

/// The level of every pin in a state the gate put the cell in: each input
/// at the level its deck applied, the output at the level the deck read
/// back, inputs first in the cell's order. The gate names its states by
/// these levels (`state_name`), never by the cell description's `when`
/// strings, so that a written `when` is judged against what was simulated
/// (written_when.rs).
pub type Levels = Vec<(String, bool)>;

/// A state's name in Liberty's `when` syntax, pins in the order given:
/// "!D&GATE&!Q".
pub fn state_name(levels: &[(String, bool)]) -> String {
    levels.iter().map(|(p, h)| if *h { p.clone() } else { format!("!{p}") }).collect::<Vec<_>>().join("&")
}

/// The level of a node read back: high or low when within SETTLED of VDD
/// of that rail, None between (the deck did not show a level).
pub fn read_level(v: f64, vdd: f64) -> Option<bool> {
    if (v - vdd).abs() <= SETTLED * vdd {
        Some(true)
    } else if v.abs() <= SETTLED * vdd {
        Some(false)
    } else {
        None
    }
}

/// The levels of the inputs in `applied` (in the cell's input order) and
/// the output at `out`.
pub(super) fn levels_with_output(cell: &CellDef, applied: &[(&str, bool)], out: bool) -> Levels {
    let mut v: Levels = cell.inputs.iter().filter_map(|p| applied.iter().find(|(q, _)| q == p).map(|(_, h)| (p.to_string(), *h))).collect();
    v.push((cell.output.to_string(), out));
    v
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LeakItem {
    /// The state's name from `levels` (`state_name`).
    pub when: String,
    /// VDD times the VGND+VNB current (W).
    pub power: f64,
    /// The levels the deck applied and the output it read back.
    #[serde(default)]
    pub levels: Levels,
}

/// What the gate saw an input pin's toggling do: with the other inputs at
/// the levels its deck applied and the output at the level read just
/// before the pin's edge (`levels`, the pin itself not in them), the output
/// held through both of the pin's edges (a holding vector's deck) or moved
/// (an arc's deck).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinSeen {
    pub pin: String,
    pub levels: Levels,
    pub moves: bool,
    /// The deck that saw it, for the report.
    pub deck: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Independent {
    pub cell: String,
    pub vdd: f64,
    pub items: Vec<Item>,
    pub leakage: Vec<LeakItem>,
    /// Every holding vector and arc the decks drove, as they saw it.
    #[serde(default)]
    pub pin_seen: Vec<PinSeen>,
}

pub(super) fn label(cell: &CellDef, part: String) -> JobLabel {
    JobLabel { cell: cell.name.to_string(), part, point: "nominal (independent)".into() }
}

/// Subcircuit port -> testbench node.
pub(super) fn dut_ports(cell: &CellDef, suffix: &str) -> String {
    cell.ports
        .iter()
        .map(|p| match *p {
            "VPWR" | "VPB" => "vdd".to_string(),
            "VGND" | "VNB" => "vss".to_string(),
            o if o == cell.output => format!("{}{suffix}", o.to_lowercase()),
            o => o.to_lowercase(),
        })
        .collect::<Vec<_>>()
        .join(" ")
}

/// The output level with `pin` at `pin_high` and the other inputs at
/// `sides` (an input not in `sides` high).
pub(super) fn out_level(cell: &CellDef, pin: &str, sides: &[(&str, bool)], pin_high: bool) -> bool {
    let v: Vec<bool> = cell.inputs.iter().map(|p| if *p == pin { pin_high } else { sides.iter().find(|(s, _)| s == p).map(|(_, h)| *h).unwrap_or(true) }).collect();
    // A latch's output follows its data only with the enable high (its data
    // arc's side vector); the timing decks here drive it only so.
    cell.transparent(&v).unwrap_or_else(|| panic!("{}: the output is not a function of the inputs at {v:?} (the latch is closed)", cell.name))
}

/// The side vector of the first sensitising arc of `pin`: the one the cell
/// deck takes the pin's capacitance from (src/sim/result.rs), so the
/// capacitance decks here set it too.
pub(super) fn first_arc_sides(cell: &CellDef, pin: &str) -> Vec<(&'static str, bool)> {
    cell.arcs().into_iter().find(|a| a.pin == pin).map(|a| a.sides).unwrap_or_default()
}

/// The side vector of a pin's capacitance decks: its first arc's (the one
/// the cell deck takes the pin's capacitance from), and for a latch's
/// enable, whose rising_edge arc has no side vector, the data high (the
/// cell deck's enable capacitance comes from its edges with the data high).
pub(super) fn cap_sides(cell: &CellDef, pin: &str) -> Vec<(&'static str, bool)> {
    if let Some(l) = &cell.latch {
        if pin == l.enable {
            return vec![(l.data_in, true)];
        }
    }
    first_arc_sides(cell, pin)
}

/// DC sources holding the side inputs at `sides`.
pub(super) fn side_sources(setup: &Setup, sides: &[(&str, bool)]) -> String {
    sides.iter().map(|(s, high)| format!("v{} {} 0 dc {}\n", s.to_lowercase(), s.to_lowercase(), num(if *high { setup.cond.vdd } else { 0.0 }))).collect()
}

/// `meas` and `echo` lines of the charge every input source pushes into
/// the cell from `from` to `to` (the toggling pin's and the sides', whose
/// gates couple too), recorded as `<key>.qin_<pin>`; `tag` keeps the
/// measure names of two windows of one tran apart.
pub(super) fn input_charge_lines(cell: &CellDef, key: &str, from: f64, to: f64, tag: &str, expected: &mut Vec<String>) -> String {
    let mut qin = String::new();
    for s in &cell.inputs {
        let s = s.to_lowercase();
        let m = format!("qin_{s}{tag}");
        qin.push_str(&format!("meas tran {m} integ i(v{s}) from={} to={}\necho IRS {key}.qin_{s} $&{m}\n", num(from), num(to)));
        expected.push(format!("{key}.qin_{s}"));
    }
    qin
}

pub(super) fn cell_deck(setup: &Setup, cell: &CellDef, title: &str, method: &str, options: &str, instances: &str, sources: &str, body: &str) -> String {
    let netlist = setup.netlists[cell.name].scaled(&Coded::NOMINAL.to_physical());
    fill(
        CELL,
        &[
            ("TITLE", title.to_string()),
            ("METHOD", method.to_string()),
            ("MODELS", setup.models.deck_lines()),
            ("TEMP", format!("{}", setup.cond.temp_c)),
            ("OPTIONS", options.to_string()),
            ("NETLIST", netlist.text()),
            ("VDD", num(setup.cond.vdd)),
            ("INSTANCES", instances.trim_end().to_string()),
            ("SOURCES", sources.trim_end().to_string()),
            ("BODY", body.trim_end().to_string()),
        ],
    )
}

/// Edge timing of one tran: start of the ramp, its length and the stop time.
pub(super) struct EdgeTimes {
    pub(super) tr: f64,
    pub(super) t1: f64,
    pub(super) tstop: f64,
    pub(super) tstep: f64,
    pub(super) tmax: f64,
}

impl EdgeTimes {
    /// The falling edge that follows the rise in one tran: it starts at
    /// the rise's stop time and gets the same time to settle as the rise
    /// had from its start. Returns (its start, the tran's stop time).
    fn then_fall(&self) -> (f64, f64) {
        (self.tstop, 2.0 * self.tstop - self.t1)
    }
}

/// The ramp starts at 20 ps; the output then gets 5 ns plus 60 ns per pF of
/// load to settle (the weakest output here settles to 0.1 % in about half).
pub(super) fn edge_times(setup: &Setup, slew: f64, load: f64) -> EdgeTimes {
    let tr = ramp_time(slew, &setup.cond);
    let t1 = 20e-12;
    let tstop = t1 + tr + 5e-9 + 60e-9 / 1e-12 * load;
    EdgeTimes { tr, t1, tstop, tstep: (tr / 100.0).min(1e-12), tmax: tstop / 200.0 }
}

pub(super) const EDGES: [(&str, bool); 2] = [("inrise", true), ("infall", false)];

/// The timing, energy and sense deck of one arc: the side inputs at the
/// arc's vector; at each check point the rising input edge in a tran of its
/// own from the settled state, then the full cycle (rise, settle, fall,
/// settle) whose second half gives the falling edge, as the cell deck
/// orders its edges; then the pin's two DC levels by `op`.
pub(super) fn timing_deck(setup: &Setup, cell: &CellDef, arc: &ArcSpec) -> (String, Vec<String>) {
    let c = &setup.cond;
    let grid = &setup.grids[cell.name];
    let vdd = c.vdd;
    let pct = |p: f64| num(vdd * p / 100.0);
    let out = cell.output.to_lowercase();
    let pin = arc.pin;
    let pin_lc = pin.to_lowercase();
    let id = arc.id();
    // The output's edge after each input edge: it rose if the function's
    // level after that edge is high.
    let out_edge = |in_rise: bool| {
        let rises = out_level(cell, pin, &arc.sides, in_rise);
        let th = pct(if rises { c.output_threshold_pct_rise } else { c.output_threshold_pct_fall });
        let (lo, hi) = if rises { (c.slew_lower_pct_rise, c.slew_upper_pct_rise) } else { (c.slew_lower_pct_fall, c.slew_upper_pct_fall) };
        (th, (if rises { "rise" } else { "fall" }).to_string(), pct(lo), pct(hi))
    };
    let mut body = String::new();
    let mut expected = Vec::new();
    for (i, j) in check_points(grid) {
        let (slew, load) = (grid.slews[i], grid.loads[j]);
        let et = edge_times(setup, slew, load);
        // The rising input edge.
        let key = format!("{id}.{i}.{j}.inrise");
        let qin = input_charge_lines(cell, &key, 0.0, et.tstop, "", &mut expected);
        let (vout_th, out_dir, v_lo, v_hi) = out_edge(true);
        body.push_str(&fill(
            EDGE,
            &[
                ("ARC", arc.label()),
                ("I", i.to_string()),
                ("J", j.to_string()),
                ("TR", num(et.tr)),
                ("SLEW", num(slew)),
                ("LOAD", num(load)),
                ("PIN_LC", pin_lc.clone()),
                ("VDD", num(vdd)),
                ("T1", num(et.t1)),
                ("T1R", num(et.t1 + et.tr)),
                ("TSTEP", num(et.tstep)),
                ("TSTOP", num(et.tstop)),
                ("TMAX", num(et.tmax)),
                ("VIN_TH", pct(c.input_threshold_pct_rise)),
                ("OUTPUT", out.clone()),
                ("VOUT_TH", vout_th),
                ("OUT_DIR", out_dir),
                ("V_LO", v_lo),
                ("V_HI", v_hi),
                ("T_END", num(et.tstop - 1e-12)),
                ("QIN", qin.trim_end().to_string()),
                ("KEY", key.clone()),
            ],
        ));
        for q in ["tin", "tout", "tlo", "thi", "qgnd", "ybeg", "yend"] {
            expected.push(format!("{key}.{q}"));
        }
        // The full cycle: up, settle, down, settle; the falling edge is
        // measured in its second half.
        let (t2, tstop) = et.then_fall();
        let key = format!("{id}.{i}.{j}.cycle");
        let fall_key = format!("{id}.{i}.{j}.infall");
        let qin = input_charge_lines(cell, &fall_key, t2, tstop, "", &mut expected);
        let (vout_th, out_dir, v_lo, v_hi) = out_edge(false);
        body.push_str(&fill(
            CYCLE,
            &[
                ("ARC", arc.label()),
                ("I", i.to_string()),
                ("J", j.to_string()),
                ("PIN_LC", pin_lc.clone()),
                ("T1", num(et.t1)),
                ("T1R", num(et.t1 + et.tr)),
                ("VDD", num(vdd)),
                ("T2", num(t2)),
                ("T2R", num(t2 + et.tr)),
                ("LOAD", num(load)),
                ("TSTEP", num(et.tstep)),
                ("TSTOP", num(tstop)),
                ("TMAX", num(tstop / 400.0)),
                ("T_END", num(tstop - 1e-12)),
                ("OUTPUT", out.clone()),
                ("VIN_TH", pct(c.input_threshold_pct_fall)),
                ("VOUT_TH", vout_th),
                ("OUT_DIR", out_dir),
                ("V_LO", v_lo),
                ("V_HI", v_hi),
                ("QIN", qin.trim_end().to_string()),
                ("KEY", key.clone()),
                ("FALL_KEY", fall_key.clone()),
            ],
        ));
        // The deck also echoes the cycle's ymid and yend, the same measures
        // as the falling edge's ybeg and yend below; only those are read.
        expected.push(format!("{key}.qsup"));
        for q in ["tin", "tout", "tlo", "thi", "qgnd", "ybeg", "yend"] {
            expected.push(format!("{fall_key}.{q}"));
        }
    }
    // The DC transfer's end points at the arc's side vector give its sense.
    for (name, v) in [("pin_low", 0.0), ("pin_high", vdd)] {
        let key = format!("{id}.dc.{name}");
        body.push_str(&fill(SENSE, &[("LABEL", arc.label()), ("V", num(v)), ("PIN_LC", pin_lc.clone()), ("OUTPUT", out.clone()), ("KEY", key.clone())]));
        expected.push(key);
    }
    let sources = format!("v{pin_lc} {pin_lc} 0 pwl(0 0 1 0)\n{}", side_sources(setup, &arc.sides));
    let instances = format!("Xdut {} {}\ncload {out} 0 1f", dut_ports(cell, ""), cell.name);
    let deck = cell_deck(
        setup,
        cell,
        &format!("{} arc {} ({}): delay, transition, energy and sense", cell.name, arc.label(), arc.sense.liberty()),
        "PWL input, Gear integration; the rising edge from the settled state, the falling edge after it; energy from the ground-side current; sense from the DC end points.",
        TRAN_OPTIONS,
        &instances,
        &sources,
        &body,
    );
    (deck, expected)
}

/// The input-pin power deck of one holding vector: the side inputs at the
/// vector, the output loaded with the cell deck's hold load, and at each
/// checked slew one tran in which the pin rises from the settled state and
/// falls after it, as in the cell deck.
fn hold_deck(setup: &Setup, cell: &CellDef, h: &HoldSpec) -> (String, Vec<String>) {
    let level = format!("held {}", if h.out { "high" } else { "low" });
    let title = format!("{} input-pin power {}: {} {level}", cell.name, h.label(), cell.output);
    input_power_bench(setup, cell, h, &title, &level)
}

/// The input-pin power bench of `hold_deck` with its title and the words
/// on the output ("held high") given: the same bench measures the pin
/// toggling under a written `when` that names no holding vector, where the
/// output may move (written_when_power.rs).
pub(super) fn input_power_bench(setup: &Setup, cell: &CellDef, h: &HoldSpec, title: &str, level: &str) -> (String, Vec<String>) {
    let c = &setup.cond;
    let grid = &setup.grids[cell.name];
    let vdd = c.vdd;
    let out = cell.output.to_lowercase();
    let pin_lc = h.pin.to_lowercase();
    let load = hold_load(grid);
    let mut body = String::new();
    let mut expected = Vec::new();
    for i in hold_check_slews(grid) {
        let slew = grid.slews[i];
        let et = edge_times(setup, slew, load);
        let (t2, tstop) = et.then_fall();
        let (key_r, key_f) = (format!("hold.{}.{i}.inrise", h.id()), format!("hold.{}.{i}.infall", h.id()));
        let key_c = format!("hold.{}.{i}.cycle", h.id());
        let mut qin = input_charge_lines(cell, &key_r, 0.0, t2, "_r", &mut expected);
        qin.push_str(&input_charge_lines(cell, &key_f, t2, tstop, "_f", &mut expected));
        body.push_str(&fill(
            HOLD,
            &[
                ("LABEL", h.label()),
                ("OUTPUT", out.clone()),
                ("LEVEL", level.to_string()),
                ("I", i.to_string()),
                ("TR", num(et.tr)),
                ("SLEW", num(slew)),
                ("LOAD", num(load)),
                ("PIN_LC", pin_lc.clone()),
                ("VDD", num(vdd)),
                ("T1", num(et.t1)),
                ("T1R", num(et.t1 + et.tr)),
                ("T2", num(t2)),
                ("T2R", num(t2 + et.tr)),
                ("TSTEP", num(et.tstep)),
                ("TSTOP", num(tstop)),
                ("TMAX", num(tstop / 400.0)),
                ("T_END", num(tstop - 1e-12)),
                ("QIN", qin.trim_end().to_string()),
                ("KEY_R", key_r.clone()),
                ("KEY_F", key_f.clone()),
                ("KEY_CYCLE", key_c.clone()),
            ],
        ));
        for key in [&key_r, &key_f] {
            for q in ["qgnd", "ybeg", "yend", "ymin", "ymax"] {
                expected.push(format!("{key}.{q}"));
            }
        }
        expected.push(format!("{key_c}.qsup"));
    }
    let sources = format!("v{pin_lc} {pin_lc} 0 pwl(0 0 1 0)\n{}", side_sources(setup, &h.sides));
    let instances = format!("Xdut {} {}\ncload {out} 0 {}", dut_ports(cell, ""), cell.name, num(load));
    let deck = cell_deck(
        setup,
        cell,
        title,
        "PWL input, Gear integration, the rising edge from the settled state and the falling edge after it; energy from the ground-side current.",
        TRAN_OPTIONS,
        &instances,
        &sources,
        &body,
    );
    (deck, expected)
}

pub(super) fn acap_deck(setup: &Setup, cell: &CellDef, pin: &str) -> (String, Vec<String>) {
    let vdd = setup.cond.vdd;
    let pin_lc = pin.to_lowercase();
    let out = cell.output.to_lowercase();
    let mut body = String::new();
    let mut expected = Vec::new();
    for k in 0..=AC_STEPS {
        let v = vdd * k as f64 / AC_STEPS as f64;
        let mut echo = String::new();
        for f in 0..AC_FREQS {
            echo.push_str(&format!("let c{f} = real(cin[{f}])\necho IRS {pin}.acap.{k}.f{f} $&c{f}\n"));
            expected.push(format!("{pin}.acap.{k}.f{f}"));
        }
        body.push_str(&fill(
            ACBIAS,
            &[
                ("PIN", pin.to_string()),
                ("K", k.to_string()),
                ("VIN", num(v)),
                ("PIN_LC", pin_lc.clone()),
                ("F_LO", num(AC_F_LO)),
                ("F_HI", num(AC_F_HI)),
                ("ECHO", echo.trim_end().to_string()),
            ],
        ));
    }
    // The DC transfer's end points: the output must follow the pin at this
    // side vector, else the sweep holds no Miller charge.
    for (name, v) in [("y_in_low", 0.0), ("y_in_high", vdd)] {
        body.push_str(&format!("alter v{pin_lc} dc = {}\nop\nlet yo = v({out})\necho IRS {pin}.{name} $&yo\ndestroy all\n", num(v)));
        expected.push(format!("{pin}.{name}"));
    }
    let load = setup.grids[cell.name].loads[0];
    let sources = format!("v{pin_lc} {pin_lc} 0 dc 0 ac 1\n{}", side_sources(setup, &cap_sides(cell, pin)));
    let instances = format!("Xdut {} {}\ncload {out} 0 {}", dut_ports(cell, ""), cell.name, num(load));
    let deck = cell_deck(
        setup,
        cell,
        &format!("{} pin {pin}: small-signal input capacitance over a DC sweep", cell.name),
        "AC input admittance at each bias of the pin; load at the grid's smallest.",
        TRAN_OPTIONS,
        &instances,
        &sources,
        &body,
    );
    (deck, expected)
}

/// Gate area (um^2) of the devices the pin drives.
fn gate_area(setup: &Setup, cell: &CellDef, pin: &str) -> f64 {
    setup.netlists[cell.name].devices.iter().filter(|d| d.nodes[1] == pin).map(|d| d.w * d.l).sum()
}

/// The constant current of the charge measurement (A).
pub(super) fn ccap_current(setup: &Setup, cell: &CellDef, pin: &str) -> f64 {
    gate_area(setup, cell, pin) * CCAP_EST_F_PER_UM2 * setup.cond.vdd / CCAP_SWING_S
}

pub(super) const CCAP_ONSET: f64 = 1e-12;

pub(super) fn ccap_deck(setup: &Setup, cell: &CellDef, pin: &str) -> (String, Vec<String>) {
    let vdd = setup.cond.vdd;
    let pin_lc = pin.to_lowercase();
    let out = cell.output.to_lowercase();
    let i0 = ccap_current(setup, cell, pin);
    let load = setup.grids[cell.name].loads[0];
    let (pr, pf) = (format!("{pin_lc}_r"), format!("{pin_lc}_f"));
    let (or, of) = (format!("{out}_r"), format!("{out}_f"));
    let ports = |pin_node: &str, suffix: &str| {
        cell.ports
            .iter()
            .map(|p| match *p {
                "VPWR" | "VPB" => "vdd".to_string(),
                "VGND" | "VNB" => "vss".to_string(),
                o if o == cell.output => format!("{}{suffix}", o.to_lowercase()),
                o if o == pin => pin_node.to_string(),
                o => o.to_lowercase(),
            })
            .collect::<Vec<_>>()
            .join(" ")
    };
    let instances = format!(
        "Xr {} {c}\nXf {} {c}\ncr {or} 0 {l}\ncf {of} 0 {l}",
        ports(&pr, "_r"),
        ports(&pf, "_f"),
        c = cell.name,
        l = num(load)
    );
    let onset = format!("pwl(0 0 {} {})", num(CCAP_ONSET), num(i0));
    let sources = format!(
        "iccr 0 {pr} {onset}\niccf {pf} 0 {onset}\n* the pins start at the rails (held for the operating point only)\n.ic v({pr})=0 v({pf})={}\n{}",
        num(vdd),
        side_sources(setup, &cap_sides(cell, pin))
    );
    let tstop = 3.0 * CCAP_SWING_S;
    let body = fill(
        CCAP,
        &[
            ("PIN", pin.to_string()),
            ("I0", num(i0)),
            ("TSTEP", num(1e-13)),
            ("TSTOP", num(tstop)),
            ("TMAX", num(tstop / 2000.0)),
            ("PIN_R", pr.clone()),
            ("PIN_F", pf.clone()),
            ("OUT_R", or),
            ("OUT_F", of),
            ("VDD", num(vdd)),
        ],
    );
    let deck = cell_deck(
        setup,
        cell,
        &format!("{} pin {pin}: rise/fall capacitance by constant-current charge", cell.name),
        "Two copies of the cell; a current source drives each pin across its full swing.",
        TRAN_OPTIONS,
        &instances,
        &sources,
        &body,
    );
    let expected = ["trise", "tfall", "yr", "yf"].iter().map(|q| format!("{pin}.ccap.{q}")).collect();
    (deck, expected)
}

/// The input vectors of the leakage deck: every combination, in binary
/// order with the first input as the most significant bit.
pub(super) fn leak_vectors(cell: &CellDef) -> Vec<Vec<(&'static str, bool)>> {
    crate::cells::binary_vectors(cell.inputs.len()).into_iter().map(|v| cell.inputs.iter().copied().zip(v).collect()).collect()
}

fn leak_deck(setup: &Setup, cell: &CellDef) -> (String, Vec<String>) {
    let mut body = String::new();
    let mut expected = Vec::new();
    for (k, vector) in leak_vectors(cell).iter().enumerate() {
        let set: Vec<String> = vector.iter().map(|(p, b)| format!("alter v{} dc = {}", p.to_lowercase(), num(if *b { setup.cond.vdd } else { 0.0 }))).collect();
        let shown = vector.iter().map(|(p, b)| format!("{p}={}", u8::from(*b))).collect::<Vec<_>>().join(" ");
        body.push_str(&fill(LEAK, &[("K", k.to_string()), ("VECTOR", shown), ("SET_INPUTS", set.join("\n")), ("OUTPUT", cell.output.to_lowercase())]));
        expected.push(format!("leak.s{k}"));
        expected.push(format!("leak.s{k}.out"));
    }
    let sources: String = cell.inputs.iter().map(|p| format!("v{} {} 0 dc 0\n", p.to_lowercase(), p.to_lowercase())).collect();
    // The output unloaded: any load would return its current outside VGND.
    let instances = format!("Xdut {} {}", dut_ports(cell, ""), cell.name);
    let deck = cell_deck(
        setup,
        cell,
        &format!("{}: leakage per state", cell.name),
        "Operating point per input state; the current through VGND and VNB, not VPWR.",
        LEAK_OPTIONS,
        &instances,
        &sources,
        &body,
    );
    (deck, expected)
}

/// The setup of the independent decks: `setup` with each cell's netlist
/// replaced by the kit's own transistor netlist of the cell it is sized
/// like (src/deck/netlist.rs `kit_netlist`: the kit's devices, nodes and
/// sizes, its pfet_01v8_hvt as the specification's pfet_01v8), and the
/// model subset of those devices. The kit cell's pins must be ours, in our
/// order: the decks connect the instance by our pin list.
pub fn kit_netlist_setup(setup: &Setup) -> Result<Setup, String> {
    let kit_spice = std::fs::read_to_string(&setup.kit.cell_spice).map_err(|e| format!("cannot read the kit's cell netlists {}: {e}", setup.kit.cell_spice.display()))?;
    let mut s = setup.clone();
    for c in &setup.cells {
        let n = crate::deck::netlist::kit_netlist_as_drawn(&kit_spice, c.kit_name, c.name, c.min_width)?;
        if n.ports != c.ports {
            return Err(format!("kit {} has pins {:?}, cell {} has {:?}", c.kit_name, n.ports, c.name, c.ports));
        }
        s.netlists.insert(c.name.to_string(), n);
    }
    s.models = crate::sim::characterise::models_for(&s.kit, &s.cond.corner, s.netlists.values())?;
    Ok(s)
}

/// The job label part of an arc's timing deck and of a holding vector's
/// input-pin power deck.
pub fn timing_part(arc: &ArcSpec) -> String {
    format!("independent timing {}", arc.label())
}
pub fn hold_part(h: &HoldSpec) -> String {
    format!("independent input power {}", h.label())
}

/// Every independent job for one cell at the nominal point, sorted by
/// label: leakage; per arc its timing deck; per input pin its two
/// capacitance decks; per holding vector its input-pin power deck.
pub fn independent_jobs(setup: &Setup, cell: &CellDef) -> Vec<Job> {
    if cell.latch.is_some() {
        return latch::latch_jobs(setup, cell);
    }
    let mut jobs = Vec::new();
    let job = |part: String, (deck, expected): (String, Vec<String>)| Job { label: label(cell, part), deck, expected, staged: setup.staged() };
    jobs.push(job("independent leakage".into(), leak_deck(setup, cell)));
    for arc in cell.arcs() {
        jobs.push(job(timing_part(&arc), timing_deck(setup, cell, &arc)));
    }
    for pin in &cell.inputs {
        jobs.push(job(format!("independent acap {pin}"), acap_deck(setup, cell, pin)));
        jobs.push(job(format!("independent ccap {pin}"), ccap_deck(setup, cell, pin)));
    }
    for h in cell.holds() {
        jobs.push(job(hold_part(&h), hold_deck(setup, cell, &h)));
    }
    jobs.sort_by(|a, b| a.label.cmp(&b.label));
    jobs
}

pub(super) fn getter<'a>(cell: &'a CellDef, part: &'a str, r: &'a Records) -> impl Fn(&str) -> Result<f64, String> + 'a {
    move |name: &str| {
        r.get(name)
            .copied()
            .filter(|v| v.is_finite())
            .ok_or_else(|| format!("cell {} {part}: record {name} missing", cell.name))
    }
}

pub(super) fn records_of<'a>(cell: &CellDef, part: &str, by_job: &'a BTreeMap<JobLabel, Records>) -> Result<&'a Records, String> {
    by_job
        .get(&label(cell, part.to_string()))
        .ok_or_else(|| format!("cell {}: no records of the '{part}' job", cell.name))
}

/// The charge VPWR (with VPB) delivered over one tran, by charge
/// conservation from the records under `key`: what left through VGND/VNB
/// plus what the load took (C times its actual voltage change) less what
/// every input source pushed in.
pub(super) fn supply_charge(cell: &CellDef, get: &dyn Fn(&str) -> Result<f64, String>, key: &str, load: f64, y0: f64, y1: f64) -> Result<f64, String> {
    let mut qin = 0.0;
    for s in &cell.inputs {
        // i(v) is the current into the source's + node.
        qin -= get(&format!("{key}.qin_{}", s.to_lowercase()))?;
    }
    Ok(get(&format!("{key}.qgnd"))? + load * (y1 - y0) - qin)
}

fn item(pin: &str, when: &Option<String>, q: &str, point: Option<(usize, usize)>, load: Option<f64>, value: f64) -> Item {
    Item { pin: pin.to_string(), when: when.clone(), quantity: q.to_string(), point, load, value }
}

/// The delay, transition and output energy of one measured output edge
/// from its records under `key` (crossing times, ground-side charge, input
/// charges, the output at the window's ends); `at` names it in errors. The
/// output must start and end the window at the levels the edge implies.
pub(super) fn edge_items(setup: &Setup, cell: &CellDef, get: &dyn Fn(&str) -> Result<f64, String>, key: &str, at: &str, pin: &str, when: &Option<String>, point: (usize, usize), load: f64, out_rises: bool) -> Result<Vec<Item>, String> {
    let c = &setup.cond;
    let vdd = c.vdd;
    let lvl = |b: bool| if b { vdd } else { 0.0 };
    let (y0, y1) = (get(&format!("{key}.ybeg"))?, get(&format!("{key}.yend"))?);
    if (y0 - lvl(!out_rises)).abs() > SETTLED * vdd || (y1 - lvl(out_rises)).abs() > SETTLED * vdd {
        return Err(format!("{at}: output not settled at its function's levels (start {y0:.4} V, end {y1:.4} V)"));
    }
    let delay = get(&format!("{key}.tout"))? - get(&format!("{key}.tin"))?;
    let (tlo, thi) = (get(&format!("{key}.tlo"))?, get(&format!("{key}.thi"))?);
    let slew = if out_rises { thi - tlo } else { tlo - thi } / c.slew_derate;
    if !(slew > 0.0) {
        return Err(format!("{at}: transition {slew:e} s is not positive"));
    }
    let q_vpwr = supply_charge(cell, get, key, load, y0, y1)?;
    let cv2 = load * vdd * vdd;
    let energy = vdd * q_vpwr
        - if setup.split {
            0.5 * cv2
        } else if out_rises {
            cv2
        } else {
            0.0
        };
    let (d, t, e) = if out_rises { ("cell_rise", "rise_transition", "rise_power") } else { ("cell_fall", "fall_transition", "fall_power") };
    let p = Some(point);
    Ok(vec![item(pin, when, d, p, Some(load), delay), item(pin, when, t, p, Some(load), slew), item(pin, when, e, p, Some(load), energy)])
}

/// Timing, energy and sense of one arc whose output follows the pin (a
/// combinational arc, or a latch's data arc with the enable high), from
/// the records of `timing_deck`.
pub(super) fn arc_items(setup: &Setup, cell: &CellDef, arc: &ArcSpec, by_job: &BTreeMap<JobLabel, Records>) -> Result<Vec<Item>, String> {
    let vdd = setup.cond.vdd;
    let grid = &setup.grids[cell.name];
    let mut items = Vec::new();
    let (pin, when, id) = (arc.pin, arc.when(), arc.id());
    let part = timing_part(arc);
    let r = records_of(cell, &part, by_job)?;
    let get = getter(cell, &part, r);
    for (i, j) in check_points(grid) {
        let load = grid.loads[j];
        for (edge, in_rise) in EDGES {
            let key = format!("{id}.{i}.{j}.{edge}");
            let at = format!("cell {} arc {} grid point ({i},{j}), input {edge}", cell.name, arc.label());
            let out_rises = out_level(cell, pin, &arc.sides, in_rise);
            items.extend(edge_items(setup, cell, &get, &key, &at, pin, &when, (i, j), load, out_rises)?);
        }
        // The cycle's output after the rise and at its end are the
        // infall edge's ybeg and yend (decks/check_cycle.sp echoes the
        // same measures under both keys), judged above against the same
        // levels: on an arc the output after the rise is the level the
        // fall starts from.
        let key = format!("{id}.{i}.{j}.cycle");
        items.push(item(pin, &when, "cycle_energy", Some((i, j)), Some(load), -vdd * get(&format!("{key}.qsup"))?));
    }
    let (ylo, yhi) = (get(&format!("{id}.dc.pin_low"))?, get(&format!("{id}.dc.pin_high"))?);
    if (yhi - ylo).abs() < 0.5 * vdd {
        return Err(format!("cell {} arc {}: output does not follow the pin at the arc's side vector (pin low {ylo:.4} V, high {yhi:.4} V)", cell.name, arc.label()));
    }
    items.push(item(pin, &when, "timing_sense", None, None, (yhi - ylo).signum()));
    Ok(items)
}

/// What the output of the capacitance decks must show: it follows the pin
/// (the pin's first arc: the output at the function's level at either end,
/// Miller charge included), or a latch's enable, whose output holds
/// `Held(level)` at the end of either swing (the data at that level).
#[derive(Clone, Copy, Debug, PartialEq)]
pub(super) enum CapOutput {
    Follows,
    Held(bool),
}

/// A pin's capacitance (AC over the DC sweep) and rise/fall capacitance
/// (constant-current charge), from the records of `acap_deck` and
/// `ccap_deck` with the side inputs at `sides`.
pub(super) fn cap_items(setup: &Setup, cell: &CellDef, pin: &str, sides: &[(&'static str, bool)], out: CapOutput, by_job: &BTreeMap<JobLabel, Records>) -> Result<Vec<Item>, String> {
    let vdd = setup.cond.vdd;
    let lvl = |b: bool| if b { vdd } else { 0.0 };
    let mut items = Vec::new();
    // Capacitance by AC over the DC sweep.
    let part = format!("independent acap {pin}");
    let r = records_of(cell, &part, by_job)?;
    let get = getter(cell, &part, r);
    let mut means = Vec::new();
    for f in 0..AC_FREQS {
        let mut integral = 0.0;
        let mut prev = get(&format!("{pin}.acap.0.f{f}"))?;
        for k in 1..=AC_STEPS {
            let cur = get(&format!("{pin}.acap.{k}.f{f}"))?;
            integral += 0.5 * (prev + cur) * vdd / AC_STEPS as f64;
            prev = cur;
        }
        means.push(integral / vdd);
    }
    let (lo, hi) = least_greatest(&means);
    if !(lo > 0.0) || (hi - lo) > AC_QUASI_STATIC_SPREAD * lo {
        return Err(format!("cell {} pin {pin}: AC capacitance is not quasi-static over {AC_F_LO:e}..{AC_F_HI:e} Hz (means {means:?} F)", cell.name));
    }
    items.push(item(pin, &None, "capacitance", None, None, means[0]));
    let (ylo, yhi) = (get(&format!("{pin}.y_in_low"))?, get(&format!("{pin}.y_in_high"))?);
    match out {
        CapOutput::Follows => {
            if (yhi - ylo).abs() < 0.5 * vdd {
                return Err(format!("cell {} pin {pin}: output does not follow the pin (input low {ylo:.4} V, high {yhi:.4} V)", cell.name));
            }
        }
        // With the enable low the latch holds whichever state the
        // operating point found, so only the open end is judged.
        CapOutput::Held(level) => {
            if (yhi - lvl(level)).abs() > SETTLED * vdd {
                return Err(format!("cell {} pin {pin}: output {yhi:.4} V with the pin high, not the data's level {}", cell.name, u8::from(level)));
            }
        }
    }

    // Rise/fall capacitance by constant-current charge.
    let part = format!("independent ccap {pin}");
    let r = records_of(cell, &part, by_job)?;
    let get = getter(cell, &part, r);
    let i0 = ccap_current(setup, cell, pin);
    // Charge of the PWL current up to t: it ramps over the onset.
    let q = |t: f64| i0 * (t - 0.5 * CCAP_ONSET);
    let (tr, tf) = (get(&format!("{pin}.ccap.trise"))?, get(&format!("{pin}.ccap.tfall"))?);
    let (yr, yf) = (get(&format!("{pin}.ccap.yr"))?, get(&format!("{pin}.ccap.yf"))?);
    let (wr, wf) = match out {
        CapOutput::Follows => (out_level(cell, pin, sides, true), out_level(cell, pin, sides, false)),
        CapOutput::Held(level) => (level, level),
    };
    if (yr - lvl(wr)).abs() > SETTLED * vdd || (yf - lvl(wf)).abs() > SETTLED * vdd {
        return Err(format!("cell {} pin {pin}: output not settled when the driven pin reached the rail ({yr:.4} V, {yf:.4} V)", cell.name));
    }
    items.push(item(pin, &None, "rise_capacitance", None, None, q(tr) / vdd));
    items.push(item(pin, &None, "fall_capacitance", None, None, q(tf) / vdd));
    Ok(items)
}

/// Input-pin power of one holding vector at each checked slew: each edge's
/// energy from the ground-side charge balance, and the supply's energy
/// over the whole pulse (input_cycle_energy), which the written rise and
/// fall energies must add up to. The vector is named by what the deck did:
/// `applied`, the levels its side inputs held while the pin toggled, and
/// the output's level read at the start of the first measured edge, which
/// every window must then start and end at and never leave by HELD.
pub(super) fn hold_items(setup: &Setup, cell: &CellDef, h: &HoldSpec, applied: &[(&str, bool)], by_job: &BTreeMap<JobLabel, Records>) -> Result<(Vec<Item>, PinSeen), String> {
    let vdd = setup.cond.vdd;
    let grid = &setup.grids[cell.name];
    let load = hold_load(grid);
    let part = hold_part(h);
    let r = records_of(cell, &part, by_job)?;
    let get = getter(cell, &part, r);
    let slews = hold_check_slews(grid);
    let first = format!("hold.{}.{}.inrise.ybeg", h.id(), slews[0]);
    let y = get(&first)?;
    let held = read_level(y, vdd).ok_or_else(|| format!("cell {} input-pin power deck of {} ({part}): the output is {y:.4} V before the pin's first edge, at neither rail", cell.name, h.pin))?;
    let levels = levels_with_output(cell, applied, held);
    let when = Some(state_name(&levels));
    let name = crate::cells::label_with_when(h.pin, &when);
    let level = if held { vdd } else { 0.0 };
    let word = if held { "high" } else { "low" };
    let mut items = Vec::new();
    for i in slews {
        for (edge, in_rise) in EDGES {
            let key = format!("hold.{}.{i}.{edge}", h.id());
            let at = format!("cell {} input-pin power {name} slew point {i}, input {edge}", cell.name);
            let (y0, y1) = (get(&format!("{key}.ybeg"))?, get(&format!("{key}.yend"))?);
            let (ymin, ymax) = (get(&format!("{key}.ymin"))?, get(&format!("{key}.ymax"))?);
            if (y0 - level).abs() > SETTLED * vdd || (y1 - level).abs() > SETTLED * vdd {
                return Err(format!("{at}: {} was {word} before the first edge, the output starts at {y0:.4} V and ends at {y1:.4} V", cell.output));
            }
            if (ymin - level).abs() > HELD * vdd || (ymax - level).abs() > HELD * vdd {
                return Err(format!("{at}: {} was {word} before the first edge, the output moved between {ymin:.4} V and {ymax:.4} V", cell.output));
            }
            let energy = vdd * supply_charge(cell, &get, &key, load, y0, y1)?;
            let q = if in_rise { "input_rise_power" } else { "input_fall_power" };
            items.push(item(h.pin, &when, q, Some((i, 0)), Some(load), energy));
        }
        // i(vvpwr) is negative while the supply delivers charge.
        let qsup = get(&format!("hold.{}.{i}.cycle.qsup", h.id()))?;
        items.push(item(h.pin, &when, "input_cycle_energy", Some((i, 0)), Some(load), -vdd * qsup));
    }
    let sides: Vec<(String, bool)> = applied.iter().map(|(p, b)| (p.to_string(), *b)).collect();
    let seen = PinSeen { pin: h.pin.to_string(), levels, moves: false, deck: format!("the input-pin power deck of {} toggling with {} applied", h.pin, state_name(&sides)) };
    Ok((items, seen))
}

/// What an arc's timing deck saw at its first check point: with the side
/// inputs at the arc's vector (its DC sources), the output's level read at
/// the start of each input edge's window and the output moving to the
/// other level by its end.
pub(super) fn arc_seen(setup: &Setup, cell: &CellDef, arc: &ArcSpec, by_job: &BTreeMap<JobLabel, Records>) -> Result<Vec<PinSeen>, String> {
    let part = timing_part(arc);
    let r = records_of(cell, &part, by_job)?;
    let get = getter(cell, &part, r);
    let (i, j) = check_points(&setup.grids[cell.name])[0];
    let mut out = Vec::new();
    for (edge, _) in EDGES {
        let key = format!("{}.{i}.{j}.{edge}", arc.id());
        out.push(edge_seen(cell, arc.pin, &arc.sides, get(&format!("{key}.ybeg"))?, get(&format!("{key}.yend"))?, setup.cond.vdd, &format!("the timing deck '{part}', grid point ({i},{j}), input {edge}"))?);
    }
    Ok(out)
}

/// One output edge a deck saw follow `pin`'s edge with the other inputs at
/// `applied`: named by the output's level at the window's start `y0`; it
/// moved when its level at the end `y1` is the other one.
pub(super) fn edge_seen(cell: &CellDef, pin: &str, applied: &[(&str, bool)], y0: f64, y1: f64, vdd: f64, deck: &str) -> Result<PinSeen, String> {
    let (b, e) = (read_level(y0, vdd), read_level(y1, vdd));
    let (Some(b), Some(e)) = (b, e) else {
        return Err(format!("cell {} {deck}: the output starts at {y0:.4} V and ends at {y1:.4} V, not both at a rail", cell.name));
    };
    Ok(PinSeen { pin: pin.to_string(), levels: levels_with_output(cell, applied, b), moves: b != e, deck: deck.to_string() })
}

/// Build the independent values from the records of `independent_jobs`.
pub fn independent_values(setup: &Setup, cell: &CellDef, by_job: &BTreeMap<JobLabel, Records>) -> Result<Independent, String> {
    if cell.latch.is_some() {
        return latch::latch_values(setup, cell, by_job);
    }
    let vdd = setup.cond.vdd;
    let mut items = Vec::new();
    let mut pin_seen = Vec::new();
    for arc in cell.arcs() {
        items.extend(arc_items(setup, cell, &arc, by_job)?);
        pin_seen.extend(arc_seen(setup, cell, &arc, by_job)?);
    }
    for pin in &cell.inputs {
        items.extend(cap_items(setup, cell, pin, &first_arc_sides(cell, pin), CapOutput::Follows, by_job)?);
    }
    // Input-pin power of every holding vector; its side inputs are the
    // deck's DC sources.
    for h in cell.holds() {
        let (it, seen) = hold_items(setup, cell, &h, &h.sides, by_job)?;
        items.extend(it);
        pin_seen.push(seen);
    }
    let part = "independent leakage";
    let r = records_of(cell, part, by_job)?;
    let get = getter(cell, part, r);
    let mut leakage = Vec::new();
    for (k, vector) in leak_vectors(cell).iter().enumerate() {
        // The state is the vector applied and the output read back.
        let shown = vector.iter().map(|(p, b)| format!("{p}={}", u8::from(*b))).collect::<Vec<_>>().join(" ");
        let y = get(&format!("leak.s{k}.out"))?;
        let out = read_level(y, vdd).ok_or_else(|| format!("cell {} leakage state {k} (inputs {shown}): the output is {y:.4} V, at neither rail", cell.name))?;
        let levels = levels_with_output(cell, vector, out);
        let when = state_name(&levels);
        let i = get(&format!("leak.s{k}"))?;
        if !(i > 0.0) {
            return Err(format!("cell {} leakage state {when}: VGND current {i:e} A is not positive", cell.name));
        }
        leakage.push(LeakItem { when, power: vdd * i, levels });
    }
    finish(cell, vdd, items, leakage, pin_seen)
}

/// The cell items that follow from the others: max_capacitance and
/// cell_leakage_power.
pub(super) fn finish(cell: &CellDef, vdd: f64, mut items: Vec<Item>, leakage: Vec<LeakItem>, pin_seen: Vec<PinSeen>) -> Result<Independent, String> {
    // Every timing item comes from an edge whose output settled at its
    // function's levels (checked, else an error): their greatest load is
    // the greatest the independent decks drove.
    let cmax = greatest_settled_load(&items).ok_or_else(|| format!("cell {}: no timing deck ran, so no load is known to settle", cell.name))?;
    items.push(item(cell.output, &None, "max_capacitance", None, Some(cmax), cmax));
    // cell_leakage_power: each state equally likely, as the kit's is.
    items.push(item("", &None, "cell_leakage_power", None, None, mean_leakage(&leakage)));
    Ok(Independent { cell: cell.name.to_string(), vdd, items, leakage, pin_seen })
}

/// The greatest load of the timing items (cell_rise/cell_fall), or None
/// when there is none.
pub fn greatest_settled_load(items: &[Item]) -> Option<f64> {
    items
        .iter()
        .filter(|i| i.quantity == "cell_rise" || i.quantity == "cell_fall")
        .filter_map(|i| i.load)
        .fold(None, |m: Option<f64>, v| Some(m.map_or(v, |m| m.max(v))))
}

/// The mean leakage power over the states (NaN for none, which no check
/// passes).
pub fn mean_leakage(states: &[LeakItem]) -> f64 {
    states.iter().map(|l| l.power).sum::<f64>() / states.len() as f64
}

/// The least and greatest of `v` (NaN-free input; an empty one gives
/// (inf, -inf), which no check passes).
pub(super) fn least_greatest(v: &[f64]) -> (f64, f64) {
    v.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), x| (a.min(*x), b.max(*x)))
}

/// The jobs of several cells (each with its setup) in one pool run, so
/// that the workers stay busy across cells; the values in the order of
/// `cases`, with the pool's counts. Every failed job is named; one failed
/// job fails the whole run (no cell's values are partial).
pub fn run_independent_cells(cases: &[(&Setup, &CellDef)], pool: &Pool) -> Result<(Vec<Independent>, crate::sim::pool::PoolStats), String> {
    let jobs: Vec<Job> = cases.iter().flat_map(|(s, c)| independent_jobs(s, c)).collect();
    let (results, stats) = pool.run(jobs)?;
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
    if !errors.is_empty() {
        return Err(errors.join("\n"));
    }
    let values = cases.iter().map(|(s, c)| independent_values(s, c, &by)).collect::<Result<Vec<_>, String>>()?;
    Ok((values, stats))
}

/// The cell deck's value of an entry, in the terms of `compare`'s
/// `lib_values` (`label` an arc's or holding vector's label, a pin, a
/// leakage state's name; a state and a holding vector are matched by
/// evaluating the run's `when`s on them), as the Liberty writer has it: capacitance is
/// the mean of rise and fall, timing_sense the sense the run simulated on
/// that arc (the settled output after the input rose against after it
/// fell, as the accuracy gates read it), max_capacitance the greatest load
/// of the tables and cell_leakage_power the mean over the states.
pub fn cell_result_value(r: &CellResult, label: &str, q: &str, point: Option<(usize, usize)>) -> Option<f64> {
    use super::written_when::{holds_in, levels_of};
    let pin = label;
    // A leakage state and a holding vector by evaluation of the run's
    // `when`s on the gate's names, exactly one.
    let one = |mut hits: Vec<usize>| if hits.len() == 1 { hits.pop() } else { None };
    match q {
        "leakage_power" => {
            let s = levels_of(label).ok()?;
            let k = one(r.leakage.iter().enumerate().filter(|(_, l)| holds_in(Some(&l.when), &s) == Ok(true)).map(|(k, _)| k).collect())?;
            return Some(r.vdd * r.leakage[k].current);
        }
        "cell_leakage_power" => return (!r.leakage.is_empty()).then(|| r.cell_leakage_power()),
        "max_capacitance" => return crate::predict::liberty_out::max_load(r),
        "input_rise_power" | "input_fall_power" => {
            let (p, vector) = label.split_once(" when ").unwrap_or((label, ""));
            let s = if vector.is_empty() { Levels::new() } else { levels_of(vector).ok()? };
            let k = one(r.input_power.iter().enumerate().filter(|(_, ip)| ip.pin == p && holds_in(ip.when.as_deref(), &s) == Ok(true)).map(|(k, _)| k).collect())?;
            let t = r.input_power[k].table(input_power_table(q)?)?;
            let (i, j) = point?;
            return t.values.get(i)?.get(j).copied();
        }
        _ => {}
    }
    if let Some(pc) = r.pin_caps.iter().find(|c| c.pin == pin) {
        match q {
            "capacitance" => return Some(0.5 * (pc.rise + pc.fall)),
            "rise_capacitance" => return Some(pc.rise),
            "fall_capacitance" => return Some(pc.fall),
            _ => {}
        }
    }
    let a = r.arc(label)?;
    if q == "timing_sense" {
        return Some(crate::validate::written::simulated_sense(a, r.vdd));
    }
    let t = a.table(q)?;
    let (i, j) = point?;
    t.values.get(i)?.get(j).copied()
}

/// One tolerance: |Liberty - independent| <= max(rel * |independent|, abs).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tol {
    pub rel: f64,
    pub abs: f64,
}

impl Tol {
    pub fn limit(&self, independent: f64) -> f64 {
        (self.rel * independent.abs()).max(self.abs)
    }
}

/// The project's own tolerances for the comparison with the independent
/// measurements (not the specification's), each with its reason. They are
/// for a characterised Liberty (the cell deck's values), not a fitted one.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tolerances {
    /// cell_rise, cell_fall.
    pub delay: Tol,
    /// rise_transition, fall_transition.
    pub transition: Tol,
    /// rise_power, fall_power.
    pub energy: Tol,
    /// Input-pin power: the input pin's rise_power and fall_power.
    pub input_energy: Tol,
    /// rise_power + fall_power + C*V^2 against one cycle's supply energy.
    pub cycle_energy: Tol,
    /// capacitance, rise_capacitance, fall_capacitance.
    pub capacitance: Tol,
    /// Leakage power per state, and cell_leakage_power (their mean).
    pub leakage: Tol,
    /// max_capacitance against the greatest load the timing decks drove.
    pub max_capacitance: Tol,
}

/// - delay 1 % / 0.2 ps: the two methods agreed within 0.25 % at every
///   checked point of inv_4, nand2_1 and nand3_1 (0.016 ps on a -23 ps
///   delay), and of every arc of the five cells (o21ai_1 and xnor2_1 too:
///   at most 0.25 of the limit); 1 % is four times that and fifty times
///   below a factor of 2.
///   0.2 ps covers delays near zero, where 1 % is below the runs' time
///   resolution.
/// - transition 1 % / 0.2 ps: measured agreement 0.2 % (0.31 of the limit
///   on every arc of the five cells); same reasoning.
/// - energy 1 % / 0.2 fJ: measured 0.16 % wherever |E| > 10 fJ; at the
///   small loads fall_power is the difference of two terms of 1-3 fJ
///   (VDD*Q and C*V^2/2) and the methods agree within 0.05 fJ there.
/// - cycle energy 1 % / 0.2 fJ: measured 0.6 % (0.05 fJ) at the smallest.
/// - input-pin power 1 % / 0.05 fJ: the values are -3.6 to +4.1 fJ and at
///   least 1.1 fJ in size on our cells, so the absolute term rules. On the
///   vectors whose internal nodes are all driven the methods agree within
///   0.2 % (0.008 fJ); where a node no device drives is charged through the
///   toggling input (nand3_1 A when B&!C, o21ai_1 B1 when !A1&!A2) within
///   0.032 fJ (2.8 %, fastest slew). There a run at 0.2 ps steps converges
///   on -1.150 fJ; this check gives -1.159 fJ and the cell deck -1.191 fJ,
///   most of the gap being the cell deck's time steps. 0.05 fJ is 1.6 times
///   that worst gap and a quarter of the output energies' 0.2 fJ, which
///   covers a difference of two terms (VDD*Q and C*V^2/2) that input-pin
///   power does not have. A factor of 2 moves the smallest value by 0.56 fJ,
///   a sign error by twice the value, and a swap of rise and fall by their
///   difference (at least 3.2 fJ: rise_power is negative and fall_power
///   positive on every vector here): each ten times the limit or more.
///   input_cycle_energy (the whole pulse's energy against the written
///   rise + fall) by the same tolerance: on the five cells at most 0.62 of
///   it (nand3_1; nand2_1 0.17, o21ai_1 0.29).
/// - capacitance 2 % / 0.01 fF: the cell deck measures the charge of a
///   0.2 ns edge, this check the quasi-static one; on the pins low in a
///   series stack the stack's inner node does not settle within an edge and
///   the edge charge is up to 0.8 % below (measured, nand3_1 C); on the
///   five cells at most 0.57 of the limit (xnor2_1 A, 1.1 %).
/// - leakage 3 % / 1e-18 W: two operating points at equal gmin agree within
///   0.4 %; this check uses gmin 1e-18 S, where the value is converged.
///   cell_leakage_power, the mean of the states, by the same tolerance.
/// - max_capacitance 1e-6 relative, no absolute term: both sides are a load
///   of the kit cell's own grid, written to Liberty text and read back with
///   a unit factor; anything past that rounding is another load (the least
///   grid load in place of the greatest is a factor of about 1000).
pub const PROJECT_TOLERANCES: Tolerances = Tolerances {
    delay: Tol { rel: 0.01, abs: 0.2e-12 },
    transition: Tol { rel: 0.01, abs: 0.2e-12 },
    energy: Tol { rel: 0.01, abs: 0.2e-15 },
    input_energy: Tol { rel: 0.01, abs: 0.05e-15 },
    cycle_energy: Tol { rel: 0.01, abs: 0.2e-15 },
    capacitance: Tol { rel: 0.02, abs: 0.01e-15 },
    leakage: Tol { rel: 0.03, abs: 1e-18 },
    max_capacitance: Tol { rel: 1e-6, abs: 0.0 },
};

impl Tolerances {
    /// The tolerance of a quantity; None for one this check does not know
    /// (timing_sense is compared exactly).
    pub fn for_quantity(&self, q: &str) -> Option<Tol> {
        Some(match q {
            "cell_rise" | "cell_fall" => self.delay,
            "rise_transition" | "fall_transition" => self.transition,
            "rise_power" | "fall_power" => self.energy,
            "input_rise_power" | "input_fall_power" | "input_cycle_energy" => self.input_energy,
            "cycle_energy" => self.cycle_energy,
            "capacitance" | "rise_capacitance" | "fall_capacitance" => self.capacitance,
            "leakage_power" | "cell_leakage_power" => self.leakage,
            "max_capacitance" => self.max_capacitance,
            "timing_sense" => Tol { rel: 0.0, abs: 0.0 },
            _ => return None,
        })
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
pub enum Verdict {
    Pass,
    Fail,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Finding {
    /// Input pin, or the state's `when` for leakage_power (as in Item for
    /// the other quantities).
    pub pin: String,
    /// The arc's or holding vector's side vector (as in Item).
    #[serde(default)]
    pub when: Option<String>,
    pub quantity: String,
    pub point: Option<(usize, usize)>,
    pub liberty: Option<f64>,
    pub independent: f64,
    /// Liberty - independent.
    pub error: Option<f64>,
    pub limit: f64,
    pub verdict: Verdict,
    /// Why it failed (empty on a pass).
    pub reason: String,
}

impl Finding {
    /// The arc or holding vector ("B1 when A1&!A2"), the pin, the leakage
    /// state, or empty for a cell attribute.
    pub fn label(&self) -> String {
        crate::cells::label_with_when(&self.pin, &self.when)
    }

    /// Where the item sits: "grid point (i,j)", "slew point i" for an
    /// input-pin power, or nothing.
    pub fn at(&self) -> String {
        match self.point {
            Some((i, _)) if self.quantity.starts_with("input_") => format!("slew point {i}"),
            Some((i, j)) => format!("grid point ({i},{j})"),
            None => String::new(),
        }
    }
}

fn judge(pin: &str, when: &Option<String>, q: &str, point: Option<(usize, usize)>, lib: Option<f64>, ind: f64, tol: Option<Tol>, what: &str) -> Finding {
    let mut f = Finding {
        pin: pin.to_string(),
        when: when.clone(),
        quantity: q.to_string(),
        point,
        liberty: lib,
        independent: ind,
        error: None,
        limit: f64::NAN,
        verdict: Verdict::Fail,
        reason: String::new(),
    };
    let Some(tol) = tol else {
        f.reason = format!("no tolerance for quantity '{q}'");
        return f;
    };
    f.limit = tol.limit(ind);
    if !ind.is_finite() {
        f.reason = format!("independent value {ind} is not a number");
        return f;
    }
    match lib {
        None => f.reason = format!("Liberty has no {what}"),
        Some(l) if !l.is_finite() => f.reason = format!("Liberty {what} is {l}"),
        Some(l) => {
            let e = l - ind;
            f.error = Some(e);
            if e.abs() <= f.limit {
                f.verdict = Verdict::Pass;
            } else {
                f.reason = format!("|{e:.4e}| is past the limit {:.4e}", f.limit);
            }
        }
    }
    f
}

/// Compare every independent value with Liberty's. `lib_values(label,
/// quantity, point)` gives a Liberty value in SI units, `label` being the
/// item's arc or holding vector ("B1 when A1&!A2", or the pin alone in a
/// one-input cell): an arc's timing and output power tables at a grid
/// point (its timing and internal_power group: related_pin and `when`),
/// its timing_sense as -1 (negative_unate) or +1 (positive_unate), the
/// input pin's rise_power/fall_power of that `when` as input_rise_power/
/// input_fall_power at (slew point, 0); capacitances by pin with no point,
/// leakage_power with the state's `when` in place of the label,
/// max_capacitance with the output pin and cell_leakage_power with an
/// empty label. A missing value fails, never skips.
pub fn compare(indep: &Independent, lib_values: impl Fn(&str, &str, Option<(usize, usize)>) -> Option<f64>, tol: &Tolerances) -> Vec<Finding> {
    let mut out = Vec::new();
    if indep.items.is_empty() || indep.leakage.is_empty() {
        out.push(judge(&indep.cell, &None, "independent values", None, None, f64::NAN, None, "value"));
        out.last_mut().unwrap().reason = format!("cell {}: the independent measurement is empty ({} items, {} leakage states)", indep.cell, indep.items.len(), indep.leakage.len());
    }
    for it in &indep.items {
        let t = tol.for_quantity(&it.quantity);
        let label = it.label();
        let (lib, what) = if it.quantity == "cycle_energy" {
            let r = lib_values(&label, "rise_power", it.point);
            let f = lib_values(&label, "fall_power", it.point);
            let lib = match (r, f, it.load) {
                (Some(r), Some(f), Some(c)) => Some(r + f + c * indep.vdd * indep.vdd),
                _ => None,
            };
            (lib, format!("rise_power + fall_power at this point (rise {r:?}, fall {f:?}, load {:?})", it.load))
        } else if it.quantity == "input_cycle_energy" {
            let r = lib_values(&label, "input_rise_power", it.point);
            let f = lib_values(&label, "input_fall_power", it.point);
            let lib = match (r, f) {
                (Some(r), Some(f)) => Some(r + f),
                _ => None,
            };
            (lib, format!("rise_power + fall_power in the internal_power of input pin {} with this when (rise {r:?}, fall {f:?})", it.pin))
        } else if let Some(t) = input_power_table(&it.quantity) {
            (lib_values(&label, &it.quantity, it.point), format!("{t} in the internal_power of input pin {} with this when", it.pin))
        } else {
            (lib_values(&label, &it.quantity, it.point), it.quantity.clone())
        };
        out.push(judge(&it.pin, &it.when, &it.quantity, it.point, lib, it.value, t, &what));
    }
    for l in &indep.leakage {
        let lib = lib_values(&l.when, "leakage_power", None);
        out.push(judge(&l.when, &None, "leakage_power", None, lib, l.power, tol.for_quantity("leakage_power"), "leakage_power"));
    }
    out
}

/// The rise/fall pairs whose swap the comparison must be able to see.
pub const EDGE_PAIRS: [(&str, &str); 5] = [
    ("cell_rise", "cell_fall"),
    ("rise_transition", "fall_transition"),
    ("rise_power", "fall_power"),
    ("rise_capacitance", "fall_capacitance"),
    ("input_rise_power", "input_fall_power"),
];

/// Whether a swap of one rise/fall pair at one point is caught.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Separation {
    pub pin: String,
    #[serde(default)]
    pub when: Option<String>,
    pub rise_quantity: String,
    pub fall_quantity: String,
    pub point: Option<(usize, usize)>,
    pub rise: f64,
    pub fall: f64,
    /// Twice the larger of the two limits.
    pub needed: f64,
    /// |rise - fall| > needed: a swapped pair fails with room to spare.
    pub distinguishable: bool,
}

impl Separation {
    pub fn label(&self) -> String {
        crate::cells::label_with_when(&self.pin, &self.when)
    }
}

/// Per arc (or pin, or holding vector), pair and point: do rise and fall
/// differ by more than twice the tolerance?
pub fn edge_separation(indep: &Independent, tol: &Tolerances) -> Vec<Separation> {
    let mut out = Vec::new();
    for (rq, fq) in EDGE_PAIRS {
        for r in indep.items.iter().filter(|i| i.quantity == rq) {
            let Some(f) = indep.items.iter().find(|i| i.quantity == fq && i.pin == r.pin && i.when == r.when && i.point == r.point) else { continue };
            let t = tol.for_quantity(rq).expect("edge pairs have tolerances");
            let needed = 2.0 * t.limit(r.value).max(t.limit(f.value));
            out.push(Separation {
                pin: r.pin.clone(),
                when: r.when.clone(),
                rise_quantity: rq.into(),
                fall_quantity: fq.into(),
                point: r.point,
                rise: r.value,
                fall: f.value,
                needed,
                distinguishable: (r.value - f.value).abs() > needed,
            });
        }
    }
    out
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::cells;
    use crate::deck::{Conditions, Kit, Netlist};
    use std::collections::HashMap;

    /// The tt conditions from the kit's shipped header, read in place.
    fn cond() -> Conditions {
        let kit = crate::deck::Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
        crate::sim::characterise::kit_conditions(&kit).expect("the kit's tt header")
    }

    const INV: &str = ".subckt inv_4 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n.ends inv_4\n";

    /// One cell's jobs on `pool` and its values; every failed job is named.
    fn run_independent(setup: &Setup, cell: &CellDef, pool: &Pool) -> Result<Independent, String> {
        let (mut v, _) = run_independent_cells(&[(setup, cell)], pool)?;
        v.pop().ok_or_else(|| format!("cell {}: no independent values", cell.name))
    }

    pub(crate) fn setup() -> Setup {
        let cell = cells::find("inv_4").unwrap();
        let mut netlists = BTreeMap::new();
        netlists.insert("inv_4".to_string(), Netlist::parse(INV, "inv").unwrap());
        let mut grids = BTreeMap::new();
        grids.insert("inv_4".to_string(), Grid { slews: vec![0.01e-9, 0.1e-9, 1.0e-9], loads: vec![1e-15, 10e-15, 100e-15] });
        Setup {
            kit: Kit { name: "k".into(), root: "/k".into(), model_lib: "/k/m.lib".into(), liberty_tt: "/k/l".into(), cell_spice: "/k/s".into(), lef: "/k/f".into() },
            cells: vec![cell],
            netlists,
            grids,
            cond: cond(),
            split: true,
            models: crate::deck::Models { text: "* none\n".into(), digest: "0".into(), note: "test".into() },
        }
    }

    #[test]
    fn check_points_are_corners_and_centre() {
        let g = Grid { slews: vec![0.0; 7], loads: vec![0.0; 7] };
        assert_eq!(check_points(&g), vec![(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]);
        let g = Grid { slews: vec![0.0; 3], loads: vec![0.0; 4] };
        assert_eq!(check_points(&g), vec![(0, 0), (0, 3), (2, 0), (2, 3), (1, 1)]);
    }

    #[test]
    fn least_greatest_on_unequal_inputs_in_both_orders() {
        assert_eq!(least_greatest(&[1.0, 3.0, 2.0]), (1.0, 3.0));
        assert_eq!(least_greatest(&[3.0, 1.0, 2.0]), (1.0, 3.0));
        assert_eq!(least_greatest(&[2.0, 3.0, 1.0]), (1.0, 3.0));
        let (lo, hi) = least_greatest(&[]);
        assert!(lo > hi, "an empty input gives no range");
    }

    #[test]
    fn decks_are_built_the_other_way() {
        let s = setup();
        let cell = s.cells[0];
        let jobs = independent_jobs(&s, cell);
        let parts: Vec<&str> = jobs.iter().map(|j| j.label.part.as_str()).collect();
        assert_eq!(parts, vec!["independent acap A", "independent ccap A", "independent leakage", "independent timing A"]);
        let t = &jobs[3].deck;
        assert!(t.contains("method=gear"));
        assert!(!t.to_lowercase().contains("pulse"), "timing input is PWL, not PULSE");
        assert!(t.contains("alter @va[pwl] = [ 0 0 2.000000e-11 0"));
        // The rising edge's tran and the cycle's, over five points.
        assert_eq!(t.matches("\ntran ").count(), 10);
        assert!(t.contains("meas tran tout when v(y)=9.000000e-1 fall=1\n"));
        // The falling input edge is measured in the cycle, after the rise.
        assert!(t.contains("meas tran tin when v(a)=9.000000e-1 fall=1 td="));
        assert!(t.contains("meas tran tout when v(y)=9.000000e-1 rise=1 td="));
        assert!(t.contains("integ i(vvgnd)"));
        // The sense from the DC end points.
        assert_eq!(t.matches("\nop\n").count(), 2);
        assert!(t.contains("Xdut a vss vss vdd vdd y inv_4"));
        let a = &jobs[0].deck;
        assert_eq!(a.matches("\nac dec 1 ").count(), AC_STEPS + 1);
        assert!(a.contains("alter va dc = 1.800000e0"));
        assert_eq!(jobs[0].expected.len(), (AC_STEPS + 1) * AC_FREQS + 2);
        let c = &jobs[1].deck;
        assert!(c.contains(".ic v(a_r)=0 v(a_f)=1.800000e0"));
        assert!(c.contains("Xr a_r vss vss vdd vdd y_r inv_4"));
        let l = &jobs[2].deck;
        assert!(l.contains("gmin=1e-18"));
        assert!(l.contains("let ignd = i(vvgnd)") && !l.contains("i(vvpwr)"));
        assert_eq!(jobs[2].expected, vec!["leak.s0".to_string(), "leak.s0.out".into(), "leak.s1".into(), "leak.s1.out".into()]);
        // Each state named by its vector, the output read back; no `when`
        // of the cell description in the deck.
        assert!(l.contains("* leakage state 1: inputs A=1;") && l.contains("let yo = v(y)\necho IRS leak.s0 $&ignd\necho IRS leak.s0.out $&yo"), "{l}");
        assert!(!l.contains("when"));
    }

    /// The test setup of `name` on its netlist in cells/ (no simulator runs
    /// here), with the same small grid as `setup`.
    pub(crate) fn setup_for(name: &str) -> Setup {
        let cell = cells::find(name).unwrap();
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut s = setup();
        s.cells = vec![cell];
        s.netlists.clear();
        s.netlists.insert(name.to_string(), Netlist::read(&cell.netlist_path(root)).unwrap());
        let g = s.grids.remove("inv_4").unwrap();
        s.grids.clear();
        s.grids.insert(name.to_string(), g);
        s
    }

    /// The toggling pin's input charge of an edge in the mock records (C,
    /// into its source: negative while the pin rises); each side source's.
    const MOCK_QIN: f64 = 4e-15;
    const MOCK_QIN_SIDE: f64 = 0.25e-15;
    /// The mock's VGND charge of an arc's edge, and of a holding vector's
    /// rising and falling edge.
    const MOCK_QGND: f64 = 5e-15;
    const MOCK_HOLD_QGND: (f64, f64) = (1e-15, 2e-15);
    const MOCK_HOLD_QIN: f64 = 3e-15;
    /// The mock's VPWR charge over a holding vector's whole pulse (into the
    /// source: negative while it delivers).
    const MOCK_HOLD_QSUP: f64 = -1.5e-15;

    /// Records a well-behaved run of the cell of `s` would give, for every
    /// record its jobs expect: the output at the function's level after each
    /// edge of each arc (falling 30 ps and rising 40 ps after the input
    /// edge), held with a 50 mV bump on each holding vector.
    pub(crate) fn records(s: &Setup) -> BTreeMap<JobLabel, Records> {
        let vdd = s.cond.vdd;
        let cell = s.cells[0];
        let lvl = |b: bool| if b { vdd } else { 0.0 };
        let (arcs, holds) = (cell.arcs(), cell.holds());
        let mut by = BTreeMap::new();
        for j in independent_jobs(s, cell) {
            let mut r = Records::new();
            for name in &j.expected {
                let parts: Vec<&str> = name.split('.').collect();
                let last = *parts.last().unwrap();
                let in_rise = name.contains(".inrise.");
                // The input charge of the toggling pin, or of a side.
                let qin = |pin: &str| {
                    let toggling = last == format!("qin_{}", pin.to_lowercase());
                    match (toggling, in_rise) {
                        (true, true) => -1.0,
                        (true, false) => 1.0,
                        (false, _) => 0.0,
                    }
                };
                let v = if parts[0] == "leak" {
                    if last == "out" {
                        // The output at the state's input vector.
                        let k: usize = parts[1][1..].parse().unwrap();
                        lvl(cell.eval(&cells::binary_vectors(cell.inputs.len())[k]))
                    } else {
                        1e-12
                    }
                } else if parts[0] == "hold" {
                    let h = holds.iter().find(|h| h.id() == parts[1]).unwrap_or_else(|| panic!("{name}"));
                    let level = lvl(h.out);
                    match last {
                        "qgnd" => if in_rise { MOCK_HOLD_QGND.0 } else { MOCK_HOLD_QGND.1 },
                        "qsup" => MOCK_HOLD_QSUP,
                        "ybeg" | "yend" => level,
                        "ymin" => level - 0.05,
                        "ymax" => level + 0.05,
                        q if q.starts_with("qin_") => if qin(h.pin) != 0.0 { qin(h.pin) * MOCK_HOLD_QIN } else { MOCK_QIN_SIDE },
                        other => panic!("no test value for {other} ({name})"),
                    }
                } else if !["acap", "ccap", "y_in_low", "y_in_high"].contains(&parts[1]) {
                    let a = arcs.iter().find(|a| a.id() == parts[0]).unwrap_or_else(|| panic!("{name}"));
                    let up = |pin_high: bool| out_level(cell, a.pin, &a.sides, pin_high);
                    if parts[1] == "dc" {
                        lvl(up(last == "pin_high"))
                    } else if parts[3] == "cycle" {
                        match last {
                            "qsup" => -1e-14,
                            other => panic!("no test value for {other} ({name})"),
                        }
                    } else {
                        let out_rises = up(in_rise);
                        match last {
                            "tin" => 1e-10,
                            "tout" => if out_rises { 1.4e-10 } else { 1.3e-10 },
                            "thi" => if out_rises { 1.6e-10 } else { 1.2e-10 },
                            "tlo" => if out_rises { 1.25e-10 } else { 1.5e-10 },
                            "qgnd" => MOCK_QGND,
                            "ybeg" => lvl(!out_rises),
                            "yend" => lvl(out_rises),
                            q if q.starts_with("qin_") => if qin(a.pin) != 0.0 { qin(a.pin) * MOCK_QIN } else { MOCK_QIN_SIDE },
                            other => panic!("no test value for {other} ({name})"),
                        }
                    }
                } else {
                    // The capacitance decks of a pin, at its first arc's sides.
                    let pin = cell.inputs.iter().find(|p| **p == parts[0]).unwrap_or_else(|| panic!("{name}"));
                    let up = |pin_high: bool| lvl(out_level(cell, pin, &first_arc_sides(cell, pin), pin_high));
                    match last {
                        "y_in_low" => up(false),
                        "y_in_high" => up(true),
                        "trise" | "tfall" => 1e-9,
                        "yr" => up(true),
                        "yf" => up(false),
                        _ if name.contains(".acap.") => 2e-15,
                        other => panic!("no test value for {other} ({name})"),
                    }
                };
                r.insert(name.clone(), v);
            }
            by.insert(j.label, r);
        }
        by
    }

    fn find<'a>(ind: &'a Independent, q: &str, p: Option<(usize, usize)>) -> &'a Item {
        ind.items.iter().find(|i| i.quantity == q && i.point == p).unwrap_or_else(|| panic!("no {q} at {p:?}"))
    }

    #[test]
    fn values_from_records() {
        let s = setup();
        let ind = independent_values(&s, s.cells[0], &records(&s)).unwrap();
        let close = |a: f64, b: f64| (a - b).abs() <= 1e-9 * b.abs().max(1e-30);
        let p = Some((2, 2));
        // Input rise -> output fall for the inverter.
        assert!(close(find(&ind, "cell_fall", p).value, 3e-11));
        assert!(close(find(&ind, "fall_transition", p).value, 3e-11));
        assert!(close(find(&ind, "cell_rise", p).value, 4e-11));
        assert!(close(find(&ind, "rise_transition", p).value, 3.5e-11));
        // Fall: Q_vpwr = Q_gnd + C dV - Q_in = 5 fC - C*1.8 - 4 fC.
        let c = 100e-15;
        let vdd = 1.8;
        let q_fall = 5e-15 + c * (0.0 - vdd) - 4e-15;
        assert!(close(find(&ind, "fall_power", p).value, vdd * q_fall - 0.5 * c * vdd * vdd));
        let q_rise = 5e-15 + c * vdd + 4e-15;
        assert!(close(find(&ind, "rise_power", p).value, vdd * q_rise - 0.5 * c * vdd * vdd));
        assert!(close(find(&ind, "cycle_energy", p).value, 1.8e-14));
        assert!(close(find(&ind, "capacitance", None).value, 2e-15));
        assert_eq!(find(&ind, "timing_sense", None).value, -1.0);
        let i0 = ccap_current(&s, s.cells[0], "A");
        assert!(close(find(&ind, "rise_capacitance", None).value, i0 * (1e-9 - 0.5e-12) / vdd));
        assert_eq!(ind.leakage.len(), 2);
        assert!(close(ind.leakage[1].power, 1.8e-12));
        // Each state named by the vector applied and the output read.
        assert_eq!((ind.leakage[0].when.as_str(), ind.leakage[1].when.as_str()), ("!A&Y", "A&!Y"));
        assert_eq!(ind.leakage[1].levels, vec![("A".to_string(), true), ("Y".to_string(), false)]);
        // The arc's two edges as the timing deck saw them, at the first
        // check point: the output before each edge, moving.
        let seen: Vec<(String, bool)> = ind.pin_seen.iter().map(|p| (state_name(&p.levels), p.moves)).collect();
        assert_eq!(seen, vec![("Y".to_string(), true), ("!Y".to_string(), true)]);
        assert_eq!(find(&ind, "max_capacitance", None).value, 100e-15);
        assert_eq!(find(&ind, "max_capacitance", None).pin, "Y");
        assert!(close(find(&ind, "cell_leakage_power", None).value, 1.8e-12));
        // 5 points x (3 + 3 + 1) + capacitance, sense, rise and fall
        // capacitance, max_capacitance and cell_leakage_power.
        assert_eq!(ind.items.len(), 5 * 7 + 6);
    }

    /// cell_leakage_power is the mean of unequal states whatever their order,
    /// and max_capacitance the greatest load whatever the grid's order.
    #[test]
    fn mean_leakage_and_greatest_load_from_records_in_both_orders() {
        let close = |a: f64, b: f64| (a - b).abs() <= 1e-12 * b.abs();
        for (s0, s1) in [(1e-12, 3e-12), (3e-12, 1e-12)] {
            let s = setup();
            let mut by = records(&s);
            let leak = by.get_mut(&label(s.cells[0], "independent leakage".into())).unwrap();
            leak.insert("leak.s0".into(), s0);
            leak.insert("leak.s1".into(), s1);
            let ind = independent_values(&s, s.cells[0], &by).unwrap();
            let mean = find(&ind, "cell_leakage_power", None).value;
            assert!(close(mean, 1.8 * 2e-12), "{mean:e}");
            // The Liberty holding the least or the greatest state fails.
            for wrong in [1.8 * 1e-12, 1.8 * 3e-12] {
                let mut ind = ind.clone();
                let lib = lib_with(&mut ind, ("", "cell_leakage_power", None), wrong);
                assert_eq!(failed(&run(&ind, &lib)), vec![" cell_leakage_power None".to_string()], "{wrong:e}");
            }
        }
        for loads in [vec![1e-15, 10e-15, 100e-15], vec![100e-15, 10e-15, 1e-15]] {
            let mut s = setup();
            s.grids.get_mut("inv_4").unwrap().loads = loads;
            let ind = independent_values(&s, s.cells[0], &records(&s)).unwrap();
            assert_eq!(find(&ind, "max_capacitance", None).value, 100e-15);
        }
    }

    #[test]
    fn removed_or_garbled_records_are_errors() {
        let s = setup();
        let base = records(&s);
        let cell = s.cells[0];
        let edit = |f: &dyn Fn(&mut BTreeMap<JobLabel, Records>)| {
            let mut b = base.clone();
            f(&mut b);
            independent_values(&s, cell, &b).unwrap_err()
        };
        let timing = label(cell, "independent timing A".into());
        let acap = label(cell, "independent acap A".into());
        let ccap = label(cell, "independent ccap A".into());
        let e = edit(&|b| {
            b.get_mut(&timing).unwrap().remove("A.2.2.inrise.tout");
        });
        assert!(e.contains("A.2.2.inrise.tout missing"), "{e}");
        let e = edit(&|b| {
            b.remove(&label(cell, "independent leakage".into()));
        });
        assert!(e.contains("no records of the 'independent leakage' job"), "{e}");
        let e = edit(&|b| {
            b.get_mut(&timing).unwrap().insert("A.0.2.infall.yend".into(), 1.7);
        });
        assert!(e.contains("grid point (0,2)") && e.contains("not settled"), "{e}");
        let e = edit(&|b| {
            b.get_mut(&timing).unwrap().insert("A.0.0.infall.thi".into(), 1.0e-10);
        });
        assert!(e.contains("not positive"), "{e}");
        let e = edit(&|b| {
            let r = b.get_mut(&acap).unwrap();
            for k in 0..=AC_STEPS {
                r.insert(format!("A.acap.{k}.f2"), 2.02e-15);
            }
        });
        assert!(e.contains("not quasi-static"), "{e}");
        let e = edit(&|b| {
            b.get_mut(&acap).unwrap().insert("A.y_in_high".into(), 1.0);
        });
        assert!(e.contains("does not follow"), "{e}");
        let e = edit(&|b| {
            b.get_mut(&ccap).unwrap().insert("A.ccap.yr".into(), 0.5);
        });
        assert!(e.contains("not settled"), "{e}");
        let e = edit(&|b| {
            b.get_mut(&label(cell, "independent leakage".into())).unwrap().insert("leak.s0".into(), -1e-12);
        });
        assert!(e.contains("state !A&Y") && e.contains("not positive"), "{e}");
        // The output read back names the state: within SETTLED of a rail,
        // just inside and just past, else no name and an error.
        let leak = label(cell, "independent leakage".into());
        let vdd = s.cond.vdd;
        let mut b = base.clone();
        b.get_mut(&leak).unwrap().insert("leak.s0.out".into(), vdd * (1.0 - 0.99 * SETTLED));
        assert_eq!(independent_values(&s, cell, &b).unwrap().leakage[0].when, "!A&Y");
        let e = edit(&|b| {
            b.get_mut(&leak).unwrap().insert("leak.s0.out".into(), vdd * (1.0 - 1.01 * SETTLED));
        });
        assert!(e.contains("leakage state 0 (inputs A=0): the output is 1.7818 V, at neither rail"), "{e}");
        let e = edit(&|b| {
            b.get_mut(&leak).unwrap().remove("leak.s1.out");
        });
        assert!(e.contains("leak.s1.out missing"), "{e}");
        let e = edit(&|b| {
            b.get_mut(&timing).unwrap().insert("A.0.0.inrise.qgnd".into(), f64::NAN);
        });
        assert!(e.contains("qgnd missing"), "{e}");
    }

    /// The settled checks of inv_4's records, each just inside (0.99 of
    /// its limit) and just past (1.01), above and below the level: an
    /// arc's edge start and end (ybeg, yend) at SETTLED of VDD for the
    /// rising and the falling input edge; the constant-current decks' end
    /// levels (yr, yf) at SETTLED; the DC transfer of the arc and of the
    /// capacitance deck, |pin high - pin low| against half of VDD, in both
    /// directions.
    #[test]
    fn settled_and_following_outputs_just_inside_and_just_past() {
        let s = setup();
        let cell = s.cells[0];
        let base = records(&s);
        let vdd = s.cond.vdd;
        let with = |part: &str, vals: &[(String, f64)]| {
            let mut b = base.clone();
            let r = b.get_mut(&label(cell, part.into())).unwrap();
            for (k, v) in vals {
                r.insert(k.clone(), *v);
            }
            independent_values(&s, cell, &b)
        };
        // inv_4: the output falls after the input rises and rises after it
        // falls.
        for (edge, start, end) in [("inrise", vdd, 0.0), ("infall", 0.0, vdd)] {
            for (q, level) in [("ybeg", start), ("yend", end)] {
                for dir in [1.0, -1.0] {
                    let key = format!("A.0.2.{edge}.{q}");
                    assert!(with("independent timing A", &[(key.clone(), level + dir * 0.99 * SETTLED * vdd)]).is_ok(), "{key} just inside ({dir})");
                    let e = with("independent timing A", &[(key.clone(), level + dir * 1.01 * SETTLED * vdd)]).unwrap_err();
                    assert!(e.contains(&format!("cell inv_4 arc A grid point (0,2), input {edge}: output not settled")), "{key} {dir}: {e}");
                }
            }
        }
        for (q, level) in [("yr", 0.0), ("yf", vdd)] {
            for dir in [1.0, -1.0] {
                let key = format!("A.ccap.{q}");
                assert!(with("independent ccap A", &[(key.clone(), level + dir * 0.99 * SETTLED * vdd)]).is_ok(), "{key} just inside ({dir})");
                let e = with("independent ccap A", &[(key.clone(), level + dir * 1.01 * SETTLED * vdd)]).unwrap_err();
                assert!(e.contains("cell inv_4 pin A: output not settled when the driven pin reached the rail"), "{key} {dir}: {e}");
            }
        }
        for (part, lo, hi, what) in [("independent timing A", "A.dc.pin_low", "A.dc.pin_high", "arc A: output does not follow the pin"), ("independent acap A", "A.y_in_low", "A.y_in_high", "pin A: output does not follow the pin")] {
            // The output from 0.2 V up or down by k VDD as the pin goes high.
            for up in [true, false] {
                for (k, ok) in [(0.51, true), (0.49, false)] {
                    let (a, b) = (0.2, 0.2 + k * vdd);
                    let (ylo, yhi) = if up { (a, b) } else { (b, a) };
                    let r = with(part, &[(lo.to_string(), ylo), (hi.to_string(), yhi)]);
                    if ok {
                        let ind = r.unwrap_or_else(|e| panic!("{part} {k} {up}: {e}"));
                        if part.contains("timing") {
                            assert_eq!(find(&ind, "timing_sense", None).value, if up { 1.0 } else { -1.0 });
                        }
                    } else {
                        let e = r.unwrap_err();
                        assert!(e.contains(what), "{part} {k} {up}: {e}");
                    }
                }
            }
        }
    }

    /// The AC capacitance is quasi-static when its frequencies' means
    /// spread by at most AC_QUASI_STATIC_SPREAD of the least: the highest
    /// (f2) or the lowest (f0) frequency's mean moved above or below the
    /// others by 0.99 of it passes, by 1.01 fails.
    #[test]
    fn ac_spread_just_inside_and_just_past() {
        let s = setup();
        let cell = s.cells[0];
        let base = records(&s);
        let c0 = 2e-15;
        for f in [2, 0] {
            for dir in [1.0, -1.0] {
                for (k, ok) in [(0.99, true), (1.01, false)] {
                    let mut b = base.clone();
                    let r = b.get_mut(&label(cell, "independent acap A".into())).unwrap();
                    // Moved down, the spread is measured from the moved
                    // (least) mean: d / (1 - d) of it.
                    let d = k * AC_QUASI_STATIC_SPREAD;
                    let v = if dir > 0.0 { c0 * (1.0 + d) } else { c0 * (1.0 - d / (1.0 + d)) };
                    for step in 0..=AC_STEPS {
                        r.insert(format!("A.acap.{step}.f{f}"), v);
                    }
                    let res = independent_values(&s, cell, &b);
                    if ok {
                        let ind = res.unwrap_or_else(|e| panic!("f{f} {dir} {k}: {e}"));
                        let want = if f == 0 { v } else { c0 };
                        assert!((find(&ind, "capacitance", None).value - want).abs() <= 1e-9 * want, "the lowest frequency's mean is the value");
                    } else {
                        let e = res.unwrap_err();
                        assert!(e.contains("cell inv_4 pin A: AC capacitance is not quasi-static"), "f{f} {dir} {k}: {e}");
                    }
                }
            }
        }
    }

    /// A small independent set: every table quantity of pin A at two grid
    /// points (loads 10 and 20 fF), the pin's capacitances and sense, the
    /// output's max_capacitance, two leakage states and their mean.
    fn sample() -> Independent {
        let it = |q: &str, point: Option<(usize, usize)>, load: f64, v: f64| Item { pin: "A".into(), when: None, quantity: q.into(), point, load: point.map(|_| load), value: v };
        let mut items = Vec::new();
        for (p, c, k) in [(Some((0, 0)), 10e-15, 1.0), (Some((1, 1)), 20e-15, 1.5)] {
            items.extend([
                it("cell_rise", p, c, k * 50e-12),
                it("cell_fall", p, c, k * 40e-12),
                it("rise_transition", p, c, k * 60e-12),
                it("fall_transition", p, c, k * 45e-12),
                it("rise_power", p, c, k * 30e-15),
                it("fall_power", p, c, k * -10e-15),
                it("cycle_energy", p, c, k * 30e-15 - k * 10e-15 + c * 1.8 * 1.8),
            ]);
        }
        items.extend([
            it("capacitance", None, 0.0, 8e-15),
            it("rise_capacitance", None, 0.0, 8.1e-15),
            it("fall_capacitance", None, 0.0, 7.9e-15),
            it("timing_sense", None, 0.0, -1.0),
            Item { pin: "Y".into(), when: None, quantity: "max_capacitance".into(), point: None, load: Some(20e-15), value: 20e-15 },
            Item { pin: "".into(), when: None, quantity: "cell_leakage_power".into(), point: None, load: None, value: 0.5 * (1e-12 + 2e-9) },
        ]);
        Independent { cell: "inv_4".into(), vdd: 1.8, items, leakage: vec![LeakItem { when: "!A".into(), power: 1e-12, levels: vec![] }, LeakItem { when: "A".into(), power: 2e-9, levels: vec![] }], pin_seen: vec![] }
    }

    /// `sample` and, as a cell of two inputs has them, a second arc (B when
    /// A, positive unate) at the same two points, and the input-pin power of
    /// two holding vectors at slew points 0 and 2: A when !B (rise -3.5 fJ,
    /// fall 4.1 fJ, unequal) and B when !A (rise -3.55 fJ, fall 3.55 fJ, a
    /// swap there being a sign error).
    fn sample_arcs() -> Independent {
        let mut ind = sample();
        let it = |pin: &str, when: &str, q: &str, point: Option<(usize, usize)>, load: Option<f64>, v: f64| Item { pin: pin.into(), when: Some(when.into()), quantity: q.into(), point, load, value: v };
        for (p, c, k) in [(Some((0, 0)), 10e-15, 1.0), (Some((1, 1)), 20e-15, 1.5)] {
            ind.items.extend([
                it("B", "A", "cell_rise", p, Some(c), k * 70e-12),
                it("B", "A", "cell_fall", p, Some(c), k * 55e-12),
                it("B", "A", "rise_transition", p, Some(c), k * 80e-12),
                it("B", "A", "fall_transition", p, Some(c), k * 50e-12),
                it("B", "A", "rise_power", p, Some(c), k * 35e-15),
                it("B", "A", "fall_power", p, Some(c), k * -12e-15),
                it("B", "A", "cycle_energy", p, Some(c), k * 35e-15 - k * 12e-15 + c * 1.8 * 1.8),
            ]);
        }
        ind.items.push(it("B", "A", "timing_sense", None, None, 1.0));
        for (i, k) in [(0, 1.0), (2, 1.01)] {
            let p = Some((i, 0));
            ind.items.extend([
                it("A", "!B", "input_rise_power", p, Some(10e-15), k * -3.5e-15),
                it("A", "!B", "input_fall_power", p, Some(10e-15), k * 4.1e-15),
                it("B", "!A", "input_rise_power", p, Some(10e-15), k * -3.55e-15),
                it("B", "!A", "input_fall_power", p, Some(10e-15), k * 3.55e-15),
            ]);
        }
        ind
    }

    /// Set one independent value by its label (an arc's or holding
    /// vector's, or the pin; leakage_power by its state's `when`).
    fn set_independent(ind: &mut Independent, label: &str, q: &str, p: Option<(usize, usize)>, v: f64) {
        if q == "leakage_power" {
            ind.leakage.iter_mut().find(|l| l.when == label).unwrap().power = v;
        } else {
            ind.items.iter_mut().find(|i| i.label() == label && i.quantity == q && i.point == p).unwrap_or_else(|| panic!("no {label} {q} {p:?}")).value = v;
        }
    }

    /// The Liberty equal to the independent values but for `key`, which is
    /// set to `value`; each cycle's independent energy is then set to the
    /// Liberty rise_power + fall_power + C*V^2 at its point, so that no item
    /// but `key` can fail.
    fn lib_with(ind: &mut Independent, key: (&str, &str, Option<(usize, usize)>), value: f64) -> Lib {
        let mut lib = lib_of(ind);
        lib.insert((key.0.into(), key.1.into(), key.2), value);
        let vdd = ind.vdd;
        for c in ind.items.iter_mut().filter(|i| i.quantity == "cycle_energy") {
            let g = |q: &str| lib[&(c.label(), q.to_string(), c.point)];
            c.value = g("rise_power") + g("fall_power") + c.load.unwrap() * vdd * vdd;
        }
        lib
    }

    type Lib = HashMap<(String, String, Option<(usize, usize)>), f64>;

    /// The mock records' cycle energies are not their edges' sum: set each
    /// to rise_power + fall_power + C*V^2 of its arc and point, so that a
    /// Liberty equal to the independent values passes.
    fn with_consistent_cycles(mut ind: Independent) -> Independent {
        let vdd = ind.vdd;
        let items = ind.items.clone();
        for c in ind.items.iter_mut().filter(|i| i.quantity == "cycle_energy" || i.quantity == "input_cycle_energy") {
            let g = |q: &str| items.iter().find(|i| i.label() == c.label() && i.quantity == q && i.point == c.point).unwrap().value;
            c.value = if c.quantity == "cycle_energy" { g("rise_power") + g("fall_power") + c.load.unwrap() * vdd * vdd } else { g("input_rise_power") + g("input_fall_power") };
        }
        ind
    }

    fn lib_of(ind: &Independent) -> Lib {
        let mut m: Lib = ind.items.iter().filter(|i| i.quantity != "cycle_energy" && i.quantity != "input_cycle_energy").map(|i| ((i.label(), i.quantity.clone(), i.point), i.value)).collect();
        for l in &ind.leakage {
            m.insert((l.when.clone(), "leakage_power".into(), None), l.power);
        }
        m
    }

    fn run(ind: &Independent, lib: &Lib) -> Vec<Finding> {
        compare(ind, |p, q, pt| lib.get(&(p.to_string(), q.to_string(), pt)).copied(), &PROJECT_TOLERANCES)
    }

    fn failed(f: &[Finding]) -> Vec<String> {
        f.iter().filter(|x| x.verdict == Verdict::Fail).map(|x| format!("{} {} {:?}", x.label(), x.quantity, x.point)).collect()
    }

    #[test]
    fn equal_values_pass_and_every_item_is_judged() {
        let ind = sample();
        let f = run(&ind, &lib_of(&ind));
        assert_eq!(f.len(), ind.items.len() + ind.leakage.len());
        assert!(failed(&f).is_empty(), "{:?}", failed(&f));
    }

    #[derive(Clone, Copy, Debug, PartialEq)]
    enum Term {
        Rel,
        Abs,
    }

    /// Every quantity, at a value where the relative term of its tolerance
    /// rules and at one where the absolute term rules: 0.999 of the limit
    /// passes and 1.001 fails, above and below, and only that item fails
    /// among the sample's others (two arcs at two grid points, two holding
    /// vectors at two slew points, two states). An arc with a side vector
    /// (B when A) and both input-pin power quantities are among the cases.
    #[test]
    fn just_inside_and_just_past_each_term_of_each_tolerance_on_each_side() {
        use Term::*;
        let t = PROJECT_TOLERANCES;
        let (p0, p1) = (Some((0, 0)), Some((1, 1)));
        let cases: Vec<(&str, &str, Option<(usize, usize)>, f64, Term)> = vec![
            ("A", "cell_rise", p0, 50e-12, Rel),
            ("A", "cell_rise", p1, 5e-12, Abs),
            ("A", "cell_fall", p1, 60e-12, Rel),
            ("A", "cell_fall", p0, 3e-12, Abs),
            ("A", "rise_transition", p0, 60e-12, Rel),
            ("A", "rise_transition", p1, 4e-12, Abs),
            ("A", "fall_transition", p1, 45e-12, Rel),
            ("A", "fall_transition", p0, 2e-12, Abs),
            ("A", "rise_power", p0, 30e-15, Rel),
            ("A", "rise_power", p1, 5e-15, Abs),
            ("A", "fall_power", p1, -30e-15, Rel),
            ("A", "fall_power", p0, -2e-15, Abs),
            ("A", "cycle_energy", p0, 52.4e-15, Rel),
            ("A", "cycle_energy", p1, 5e-15, Abs),
            ("A", "capacitance", None, 8e-15, Rel),
            ("A", "capacitance", None, 0.1e-15, Abs),
            ("A", "rise_capacitance", None, 8.1e-15, Rel),
            ("A", "rise_capacitance", None, 0.2e-15, Abs),
            ("A", "fall_capacitance", None, 7.9e-15, Rel),
            ("A", "fall_capacitance", None, 0.3e-15, Abs),
            ("!A", "leakage_power", None, 1e-12, Rel),
            ("A", "leakage_power", None, 1e-17, Abs),
            ("", "cell_leakage_power", None, 1e-9, Rel),
            ("", "cell_leakage_power", None, 2e-17, Abs),
            ("Y", "max_capacitance", None, 20e-15, Rel),
            ("B when A", "cell_fall", p0, 55e-12, Rel),
            ("B when A", "rise_power", p1, 1e-15, Abs),
            ("B when A", "cycle_energy", p1, 60e-15, Rel),
            ("A when !B", "input_rise_power", Some((0, 0)), -8e-15, Rel),
            ("A when !B", "input_rise_power", Some((2, 0)), -3.5e-15, Abs),
            ("B when !A", "input_fall_power", Some((2, 0)), 8e-15, Rel),
            ("A when !B", "input_fall_power", Some((0, 0)), 4.1e-15, Abs),
        ];
        for &(pin, q, p, v, term) in &cases {
            let tol = t.for_quantity(q).unwrap();
            // The case exercises the term it claims.
            match term {
                Rel => assert!(tol.rel * v.abs() > tol.abs, "{q} {v:e}: the relative term does not rule"),
                Abs => assert!(tol.rel * v.abs() < tol.abs, "{q} {v:e}: the absolute term does not rule"),
            }
            let lim = tol.limit(v);
            for (k, pass) in [(0.999, true), (1.001, false)] {
                for side in [1.0, -1.0] {
                    let mut ind = sample_arcs();
                    let lib = if q == "cycle_energy" {
                        // The Liberty's rise_power (and the independent one
                        // with it) such that rise + fall + C*V^2 is off the
                        // independent cycle energy v by k limits.
                        let of = |q: &str| ind.items.iter().find(|i| i.label() == pin && i.quantity == q && i.point == p).unwrap().clone();
                        let (c, f) = (of(q).load.unwrap(), of("fall_power").value);
                        let r = v + side * k * lim - f - c * ind.vdd * ind.vdd;
                        set_independent(&mut ind, pin, "rise_power", p, r);
                        set_independent(&mut ind, pin, q, p, v);
                        lib_of(&ind)
                    } else {
                        set_independent(&mut ind, pin, q, p, v);
                        lib_with(&mut ind, (pin, q, p), v + side * k * lim)
                    };
                    let bad = failed(&run(&ind, &lib));
                    let want: Vec<String> = if pass { vec![] } else { vec![format!("{pin} {q} {p:?}")] };
                    assert_eq!(bad, want, "{q} at {v:e} ({term:?} term), {k} x limit, side {side}");
                }
            }
        }
        // Every quantity with a tolerance is in the list, with both terms
        // where it has two (max_capacitance has no absolute term).
        for q in ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power", "cycle_energy", "capacitance", "rise_capacitance", "fall_capacitance", "leakage_power", "cell_leakage_power", "max_capacitance", "input_rise_power", "input_fall_power"] {
            let tol = t.for_quantity(q).unwrap();
            for term in [Rel, Abs] {
                let has_term = if term == Rel { tol.rel > 0.0 } else { tol.abs > 0.0 };
                assert_eq!(cases.iter().any(|c| c.1 == q && c.4 == term), has_term, "{q} {term:?}");
            }
        }
    }

    #[test]
    fn one_item_failing_among_many_passing() {
        for side in [1.0, -1.0] {
            let ind = sample();
            let mut lib = lib_of(&ind);
            let lim = PROJECT_TOLERANCES.transition.limit(60e-12);
            lib.insert(("A".into(), "rise_transition".into(), Some((0, 0))), 60e-12 + side * 1.01 * lim);
            assert_eq!(failed(&run(&ind, &lib)), vec!["A rise_transition Some((0, 0))".to_string()]);
        }
        let ind = sample();
        let mut lib = lib_of(&ind);
        lib.insert(("A".into(), "leakage_power".into(), None), 2e-9 * 1.031);
        assert_eq!(failed(&run(&ind, &lib)), vec!["A leakage_power None".to_string()]);
    }

    #[test]
    fn a_missing_value_fails_never_skips() {
        let ind = sample();
        for key in lib_of(&ind).keys() {
            let mut lib = lib_of(&ind);
            lib.remove(key);
            let f = run(&ind, &lib);
            let bad: Vec<&Finding> = f.iter().filter(|x| x.verdict == Verdict::Fail).collect();
            assert!(!bad.is_empty(), "{key:?} removed but nothing failed");
            assert!(bad.iter().all(|b| b.reason.contains("Liberty has no")), "{key:?}: {bad:?}");
        }
        // NaN is no value either.
        let mut lib = lib_of(&ind);
        lib.insert(("A".into(), "capacitance".into(), None), f64::NAN);
        assert_eq!(failed(&run(&ind, &lib)), vec!["A capacitance None".to_string()]);
        // An empty measurement fails as a whole.
        let empty = Independent { cell: "inv_4".into(), vdd: 1.8, items: vec![], leakage: vec![], pin_seen: vec![] };
        assert_eq!(failed(&run(&empty, &Lib::new())).len(), 1);
        // A quantity without a tolerance fails.
        let mut odd = sample();
        odd.items.push(Item { pin: "A".into(), when: None, quantity: "cell_rize".into(), point: None, load: None, value: 1.0 });
        let mut lib = lib_of(&odd);
        lib.insert(("A".into(), "cell_rize".into(), None), 1.0);
        let f = run(&odd, &lib);
        assert!(f.iter().any(|x| x.quantity == "cell_rize" && x.verdict == Verdict::Fail && x.reason.contains("no tolerance")));
    }

    #[test]
    fn factor_two_swapped_edge_and_sense_are_caught() {
        let ind = sample();
        for (key, v) in lib_of(&ind) {
            if key.1 == "timing_sense" {
                continue;
            }
            for k in [2.0, 0.5] {
                let mut lib = lib_of(&ind);
                lib.insert(key.clone(), v * k);
                let bad = failed(&run(&ind, &lib));
                assert!(bad.contains(&format!("{} {} {:?}", key.0, key.1, key.2)), "{key:?} x{k} not caught: {bad:?}");
            }
        }
        let mut lib = lib_of(&ind);
        lib.insert(("A".into(), "timing_sense".into(), None), 1.0);
        assert_eq!(failed(&run(&ind, &lib)), vec!["A timing_sense None".to_string()]);
    }

    /// A swap of rise and fall is caught on every pair whose two values
    /// differ by more than twice the tolerance. The sample's rise and fall
    /// capacitance (8.1 and 7.9 fF) do not; here rise_capacitance is 8.6 fF,
    /// 0.7 fF from fall against twice 2 % of 8.6 fF (0.344 fF), so the swap
    /// of that pair must be caught too. The precondition is asserted for
    /// every pair, not assumed.
    #[test]
    fn every_separable_swap_is_caught_capacitance_included() {
        let mut ind = sample();
        set_independent(&mut ind, "A", "rise_capacitance", None, 8.6e-15);
        let seps = edge_separation(&ind, &PROJECT_TOLERANCES);
        assert_eq!(seps.len(), 3 * 2 + 1, "three table pairs at two points, the capacitance pair once");
        for sep in &seps {
            assert!(sep.distinguishable, "the test needs every pair separable: {sep:?}");
            let (r, f, p) = (sep.rise_quantity.as_str(), sep.fall_quantity.as_str(), sep.point);
            let mut lib = lib_of(&ind);
            let rv = lib[&("A".to_string(), r.to_string(), p)];
            let fv = lib[&("A".to_string(), f.to_string(), p)];
            lib.insert(("A".into(), r.into(), p), fv);
            lib.insert(("A".into(), f.into(), p), rv);
            let mut bad = failed(&run(&ind, &lib));
            bad.sort();
            let mut want = vec![format!("A {r} {p:?}"), format!("A {f} {p:?}")];
            want.sort();
            assert_eq!(bad, want, "{r}/{f} at {p:?} swapped");
        }
    }

    /// cell_result_value reads the sense the run simulated: a positive-unate
    /// arc gives +1 (and the comparison with a +1 independent sense passes),
    /// a negative one -1, an output that does not follow 0.
    #[test]
    fn cell_result_value_reads_the_simulated_sense_and_the_cell_attributes() {
        use crate::sim::result::{ArcResult, Leakage, PinCap};
        use crate::table::Table;
        let mk = |after_rise: f64, after_fall: f64, loads: Vec<f64>| {
            let t = Table::new(vec![1e-11, 1e-10], loads.clone(), vec![vec![1e-11; loads.len()]; 2]);
            let arc = ArcResult {
                pin: "A".into(),
                when: None,
                sense: "negative_unate".into(),
                cell_rise: t.clone(),
                cell_fall: t.clone(),
                rise_transition: t.clone(),
                fall_transition: t.clone(),
                rise_power: t.clone(),
                fall_power: t,
                rise_vpb_energy: None,
                fall_vpb_energy: None,
                out_after_input_rise: after_rise,
                out_after_input_fall: after_fall,
            };
            let lk = |when: &str, i: f64| Leakage { when: when.into(), current: i, vpb: None, devices: vec![] };
            CellResult { cell: "inv_4".into(), point: Coded::NOMINAL, vdd: 1.8, arcs: vec![arc], input_power: vec![], pin_caps: vec![PinCap { pin: "A".into(), rise: 2e-15, fall: 1e-15 }], leakage: vec![lk("!A", 1e-12), lk("A", 3e-12)] }
        };
        let pos = mk(1.8, 0.0, vec![1e-15, 5e-14]);
        assert_eq!(cell_result_value(&pos, "A", "timing_sense", None), Some(1.0));
        assert_eq!(cell_result_value(&mk(0.0, 1.8, vec![1e-15, 5e-14]), "A", "timing_sense", None), Some(-1.0));
        assert_eq!(cell_result_value(&mk(0.9, 0.9, vec![1e-15, 5e-14]), "A", "timing_sense", None), Some(0.0));
        let mut ind = sample();
        set_independent(&mut ind, "A", "timing_sense", None, 1.0);
        let sense_only = |r: &CellResult| {
            let lib = lib_of(&ind);
            failed(&compare(&ind, |p, q, pt| if q == "timing_sense" { cell_result_value(r, p, q, pt) } else { lib.get(&(p.to_string(), q.to_string(), pt)).copied() }, &PROJECT_TOLERANCES))
        };
        assert!(sense_only(&pos).is_empty(), "a positive-unate run against a positive independent sense");
        assert_eq!(sense_only(&mk(0.0, 1.8, vec![1e-15, 5e-14])), vec!["A timing_sense None".to_string()]);
        // max_capacitance: the greatest load in either order of the grid;
        // cell_leakage_power: the mean of the states; capacitance: the mean
        // of rise and fall.
        assert_eq!(cell_result_value(&pos, "Y", "max_capacitance", None), Some(5e-14));
        assert_eq!(cell_result_value(&mk(1.8, 0.0, vec![5e-14, 1e-15]), "Y", "max_capacitance", None), Some(5e-14));
        assert!((cell_result_value(&pos, "", "cell_leakage_power", None).unwrap() - 1.8 * 2e-12).abs() < 1e-27);
        assert_eq!(cell_result_value(&pos, "A", "capacitance", None), Some(0.5 * (2e-15 + 1e-15)));
    }

    /// The independent decks run the kit's own netlist of the cell: its
    /// devices and node names, pfet_01v8_hvt replaced by pfet_01v8 (kit
    /// sky130A read in place).
    #[test]
    fn independent_decks_simulate_the_kit_netlist() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::locate(crate::deck::kit::DEFAULT_KIT).expect("sky130A under $PDK_ROOT");
        let def = cells::find("nand2_1").unwrap();
        let (ours, _, _) = Setup::from_kit(kit, root, vec![def]).unwrap();
        let s = kit_netlist_setup(&ours).unwrap();
        let n = &s.netlists["nand2_1"];
        assert_eq!(n.name, "nand2_1");
        let x2 = n.devices.iter().find(|d| d.name == "X2").unwrap();
        assert_eq!(x2.nodes, ["VGND".to_string(), "B".into(), "a_113_47#".into(), "VNB".into()]);
        assert_eq!((x2.w, x2.l), (0.65, 0.15));
        assert!(n.devices.iter().filter(|d| d.kind == crate::deck::netlist::Kind::P).all(|d| d.model == crate::deck::netlist::PFET));
        for j in independent_jobs(&s, def) {
            let devices: Vec<&str> = j.deck.lines().filter(|l| l.starts_with('X') && !l.starts_with("Xdut") && !l.starts_with("Xr ") && !l.starts_with("Xf ")).collect();
            assert_eq!(devices.len(), 4, "{}: {devices:?}", j.label);
            assert!(j.deck.contains("a_113_47#") && devices.iter().all(|l| !l.contains("_hvt") && !l.contains(" n1 ")), "{}: {devices:?}", j.label);
        }
        assert!(s.models.text.contains("sky130_fd_pr__pfet_01v8"));
        // Ours (inner node n1) is the one the cell deck runs, not these.
        assert!(ours.netlists["nand2_1"].devices.iter().any(|d| d.nodes[2] == "n1"));
        // A kit without its cell netlists cannot give the setup.
        let mut gone = ours.clone();
        gone.kit.cell_spice = "/nonexistent/sky130_fd_sc_hd.spice".into();
        assert!(kit_netlist_setup(&gone).unwrap_err().contains("cannot read the kit's cell netlists"));
    }

    /// The real run: inv_4 at the nominal point, the cell deck on our
    /// netlist against the independent measurements on the kit's netlist
    /// (ngspice and $PDK_ROOT/sky130A needed), on the kit inv_4's own grid
    /// read from the shipped Liberty.
    #[test]
    fn inv_4_cell_deck_agrees_with_the_independent_runs() {
        use crate::sim::cache::Cache;
        use crate::sim::characterise::NamedPoint;
        let cell = cells::find("inv_4").unwrap();
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::locate(crate::deck::kit::DEFAULT_KIT).expect("sky130A under $PDK_ROOT");
        let (s, _, _) = Setup::from_kit(kit, root, vec![cell]).unwrap();
        let dir = std::env::temp_dir().join(format!("irsmith-indep-test-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        let workers = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2);
        let pool = Pool { workers, run_root: dir.join("run"), cache: Cache::new(dir.join("cache")), progress: false };
        let (res, _) = s.run(&pool, &[NamedPoint { name: "nominal".into(), point: Coded::NOMINAL }]).unwrap_or_else(|e| panic!("{}", e.join("\n")));
        let ind = run_independent(&kit_netlist_setup(&s).unwrap(), cell, &pool).unwrap_or_else(|e| panic!("{e}"));
        let _ = std::fs::remove_dir_all(&dir);
        let r = &res[0];
        let lib = |p: &str, q: &str, pt: Option<(usize, usize)>| cell_result_value(r, p, q, pt);
        let f = compare(&ind, lib, &PROJECT_TOLERANCES);
        for x in &f {
            eprintln!(
                "{} {} {:?}: Liberty {:.5e} independent {:.5e} error {:+.3} %",
                x.pin,
                x.quantity,
                x.point,
                x.liberty.unwrap_or(f64::NAN),
                x.independent,
                100.0 * x.error.unwrap_or(f64::NAN) / x.independent.abs()
            );
        }
        assert_eq!(f.len(), 5 * 7 + 6 + 2);
        assert!(failed(&f).is_empty(), "{:#?}", f.iter().filter(|x| x.verdict == Verdict::Fail).collect::<Vec<_>>());
        // Every timing, transition and power pair is swappable-detectable.
        let seps = edge_separation(&ind, &PROJECT_TOLERANCES);
        for s in seps.iter().filter(|s| s.rise_quantity != "rise_capacitance") {
            assert!(s.distinguishable, "{s:?}");
        }
        // The same real values with planted faults: a factor 2, a swapped
        // edge and a swapped sense are each caught on that entry.
        let p = Some((3, 3));
        let planted = |fault: &dyn Fn(&str, &str, Option<(usize, usize)>) -> Option<f64>| failed(&compare(&ind, fault, &PROJECT_TOLERANCES));
        let bad = planted(&|pn, q, pt| lib(pn, q, pt).map(|v| if q == "cell_rise" && pt == p { 2.0 * v } else { v }));
        assert_eq!(bad, vec!["A cell_rise Some((3, 3))".to_string()]);
        fn swap(q: &str) -> &str {
            match q {
                "rise_transition" => "fall_transition",
                "fall_transition" => "rise_transition",
                o => o,
            }
        }
        let bad = planted(&|pn, q, pt| lib(pn, if pt == p { swap(q) } else { q }, pt));
        assert_eq!(bad, vec!["A fall_transition Some((3, 3))".to_string(), "A rise_transition Some((3, 3))".to_string()]);
        let bad = planted(&|pn, q, pt| lib(pn, q, pt).map(|v| if q == "timing_sense" { -v } else { v }));
        assert_eq!(bad, vec!["A timing_sense None".to_string()]);
    }

    /// The cell deck's nominal run of `name` on our netlist and the
    /// independent runs on the kit's netlist, one ngspice at a time, in a
    /// cache of the test's own (ngspice and $PDK_ROOT/sky130A needed).
    fn real_nominal(name: &str) -> (CellResult, Independent) {
        use crate::sim::cache::Cache;
        use crate::sim::characterise::NamedPoint;
        let cell = cells::find(name).unwrap();
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::locate(crate::deck::kit::DEFAULT_KIT).expect("sky130A under $PDK_ROOT");
        let (s, _, _) = Setup::from_kit(kit, root, vec![cell]).unwrap();
        let dir = std::env::temp_dir().join(format!("irsmith-indep-test-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        let pool = Pool { workers: 1, run_root: dir.join("run"), cache: Cache::new(dir.join("cache")), progress: false };
        let (mut res, _) = s.run(&pool, &[NamedPoint { name: "nominal".into(), point: Coded::NOMINAL }]).unwrap_or_else(|e| panic!("{}", e.join("\n")));
        let ind = run_independent(&kit_netlist_setup(&s).unwrap(), cell, &pool).unwrap_or_else(|e| panic!("{e}"));
        let _ = std::fs::remove_dir_all(&dir);
        (res.remove(0), ind)
    }

    /// The real run of xnor2_1, two arcs of each sense per input: every
    /// entry agrees; a Liberty that gives the positive-unate arc A when B
    /// the values of A when !B (the lookup without `when`), or the opposite
    /// sense, fails on that arc alone.
    #[test]
    fn xnor2_1_cell_deck_agrees_with_the_independent_runs_on_both_senses() {
        let (r, ind) = real_nominal("xnor2_1");
        let lib = |l: &str, q: &str, pt: Option<(usize, usize)>| cell_result_value(&r, l, q, pt);
        let f = compare(&ind, lib, &PROJECT_TOLERANCES);
        assert_eq!(f.len(), 4 * (5 * 7 + 1) + 2 * 3 + 2 + 4);
        assert!(failed(&f).is_empty(), "{:#?}", f.iter().filter(|x| x.verdict == Verdict::Fail).collect::<Vec<_>>());
        assert_eq!(item(&ind, "A when B", "timing_sense", None).value, 1.0);
        assert_eq!(item(&ind, "A when !B", "timing_sense", None).value, -1.0);
        let planted = |fault: &dyn Fn(&str, &str, Option<(usize, usize)>) -> Option<f64>| failed(&compare(&ind, fault, &PROJECT_TOLERANCES));
        let bad = planted(&|l, q, pt| lib(if l == "A when B" { "A when !B" } else { l }, q, pt));
        assert!(!bad.is_empty() && bad.iter().all(|b| b.starts_with("A when B ")), "{bad:?}");
        assert!(bad.contains(&"A when B timing_sense None".to_string()), "{bad:?}");
        let bad = planted(&|l, q, pt| lib(l, q, pt).map(|v| if q == "timing_sense" && l == "B when A" { -v } else { v }));
        assert_eq!(bad, vec!["B when A timing_sense None".to_string()]);
        let p = Some((3, 3));
        let bad = planted(&|l, q, pt| lib(l, q, pt).map(|v| if l == "B when A" && q == "cell_rise" && pt == p { 2.0 * v } else { v }));
        assert_eq!(bad, vec!["B when A cell_rise Some((3, 3))".to_string()]);
    }

    /// The real run of o21ai_1, five arcs and seven holding vectors: every
    /// entry agrees; on the real input-pin power a factor of 2, a sign
    /// error and a swap of rise and fall are each caught on that item.
    #[test]
    fn o21ai_1_cell_deck_agrees_with_the_independent_runs_input_pin_power_included() {
        let (r, ind) = real_nominal("o21ai_1");
        let lib = |l: &str, q: &str, pt: Option<(usize, usize)>| cell_result_value(&r, l, q, pt);
        let f = compare(&ind, lib, &PROJECT_TOLERANCES);
        assert_eq!(f.len(), 5 * 36 + 3 * 3 + 7 * 3 * 3 + 2 + 8);
        assert!(failed(&f).is_empty(), "{:#?}", f.iter().filter(|x| x.verdict == Verdict::Fail).collect::<Vec<_>>());
        let planted = |fault: &dyn Fn(&str, &str, Option<(usize, usize)>) -> Option<f64>| failed(&compare(&ind, fault, &PROJECT_TOLERANCES));
        let p = Some((3, 0));
        for h in cells::find("o21ai_1").unwrap().holds() {
            // The gate's name of the vector: the sides and the held output.
            let hl = format!("{}&{}Y", h.label(), if h.out { "" } else { "!" });
            for q in ["input_rise_power", "input_fall_power"] {
                for k in [2.0, 0.5, -1.0] {
                    let mut bad = planted(&|l, qq, pt| lib(l, qq, pt).map(|v| if l == hl && qq == q && pt == p { k * v } else { v }));
                    bad.sort();
                    // The whole pulse's energy, their sum, misses too.
                    let mut want = vec![format!("{hl} {q} {p:?}"), format!("{hl} input_cycle_energy {p:?}")];
                    want.sort();
                    assert_eq!(bad, want, "x{k}");
                }
            }
            fn swap(q: &str) -> &str {
                match q {
                    "input_rise_power" => "input_fall_power",
                    "input_fall_power" => "input_rise_power",
                    o => o,
                }
            }
            let mut bad = planted(&|l, q, pt| lib(l, if l == hl && pt == p { swap(q) } else { q }, pt));
            bad.sort();
            assert_eq!(bad, vec![format!("{hl} input_fall_power {p:?}"), format!("{hl} input_rise_power {p:?}")]);
        }
    }

    #[test]
    fn edge_separation_uses_the_larger_limit_in_both_orders() {
        let t = PROJECT_TOLERANCES;
        let mk = |r: f64, f: f64| {
            let mut ind = sample();
            ind.items.iter_mut().find(|i| i.quantity == "cell_rise").unwrap().value = r;
            ind.items.iter_mut().find(|i| i.quantity == "cell_fall").unwrap().value = f;
            edge_separation(&ind, &t).into_iter().find(|s| s.rise_quantity == "cell_rise").unwrap()
        };
        // 100 ps vs 98.01 ps: limits 1.0 and 0.98 ps; needed is twice the
        // larger (2 ps), so a 1.99 ps gap is not enough (twice the smaller
        // limit, 1.96 ps, would wrongly call it distinguishable).
        for (r, f) in [(100e-12, 98.01e-12), (98.01e-12, 100e-12)] {
            let s = mk(r, f);
            assert!((s.needed - 2.0e-12).abs() < 1e-18, "{r} {f}: {}", s.needed);
            assert!(!s.distinguishable, "a 1.99 ps gap is not more than 2 ps");
        }
        for (r, f) in [(100e-12, 97.9e-12), (97.9e-12, 100e-12)] {
            assert!(mk(r, f).distinguishable);
        }
        let seps = edge_separation(&sample(), &t);
        assert_eq!(seps.len(), 3 * 2 + 1);
        assert!(!seps.iter().find(|s| s.rise_quantity == "rise_capacitance").unwrap().distinguishable);
    }

    #[test]
    fn hold_check_slews_are_the_check_points_slews_once_each() {
        let g = |n: usize| Grid { slews: vec![0.0; n], loads: vec![0.0; 4] };
        assert_eq!(hold_check_slews(&g(7)), vec![0, 3, 6]);
        assert_eq!(hold_check_slews(&g(3)), vec![0, 1, 2]);
        assert_eq!(hold_check_slews(&g(2)), vec![0, 1]);
    }

    /// Every arc of o21ai_1 and xnor2_1 has a timing deck of its own, with
    /// the side inputs at its vector; every holding vector an input-pin
    /// power deck; the capacitance decks stay per pin. A positive-unate
    /// arc's output rises after the input rises.
    #[test]
    fn jobs_cover_every_arc_and_holding_vector() {
        let s = setup_for("o21ai_1");
        let jobs = independent_jobs(&s, s.cells[0]);
        let parts: Vec<&str> = jobs.iter().map(|j| j.label.part.as_str()).collect();
        let mut want: Vec<String> = vec!["independent leakage".into()];
        want.extend(["A1 when !A2&B1", "A2 when !A1&B1", "B1 when !A1&A2", "B1 when A1&!A2", "B1 when A1&A2"].iter().map(|l| format!("independent timing {l}")));
        want.extend(["A1", "A2", "B1"].iter().flat_map(|p| [format!("independent acap {p}"), format!("independent ccap {p}")]));
        want.extend(
            ["A1 when !A2&!B1", "A1 when A2&!B1", "A1 when A2&B1", "A2 when !A1&!B1", "A2 when A1&!B1", "A2 when A1&B1", "B1 when !A1&!A2"]
                .iter()
                .map(|l| format!("independent input power {l}")),
        );
        want.sort();
        assert_eq!(parts, want);
        let deck = |part: &str| &jobs.iter().find(|j| j.label.part == part).unwrap().deck;
        let t = deck("independent timing B1 when A1&!A2");
        assert!(t.contains("va1 a1 0 dc 1.800000e0\nva2 a2 0 dc 0.000000e0\n"), "the arc's side vector");
        assert!(t.contains("meas tran tout when v(y)=9.000000e-1 fall=1\n") && t.contains("meas tran tout when v(y)=9.000000e-1 rise=1 td="));
        // Capacitance at the pin's first arc's vector (B1 when !A1&A2).
        assert!(deck("independent acap B1").contains("va1 a1 0 dc 0.000000e0\nva2 a2 0 dc 1.800000e0\n"));
        let h = deck("independent input power A1 when A2&B1");
        assert!(h.contains("va2 a2 0 dc 1.800000e0\nvb1 b1 0 dc 1.800000e0\n"));
        assert!(h.contains("cload y 0 1.000000e-15"), "the cell deck's hold load, the grid's least");
        assert!(h.contains("method=gear") && !h.to_lowercase().contains("pulse"));
        // Each edge's energy from the ground side; the whole pulse's from
        // the supply, and nothing else from it.
        assert!(h.contains("meas tran qgnd_r integ i(vvgnd) from=0 to=") && h.contains("meas tran qgnd_f integ i(vvgnd) from="), "energy from the ground side");
        assert_eq!(h.matches("i(vvpwr)").count(), 3, "the whole pulse's supply charge, once per slew");
        assert!(h.contains("meas tran qsup integ i(vvpwr) from=0 to="));
        // Both edges in one tran per checked slew: the fall after the rise.
        assert_eq!(h.matches("\ntran ").count(), 3);
        assert!(h.contains("alter @va1[pwl] = [ 0 0 2.000000e-11 0 "));

        let s = setup_for("xnor2_1");
        let jobs = independent_jobs(&s, s.cells[0]);
        let t = &jobs.iter().find(|j| j.label.part == "independent timing A when B").unwrap().deck;
        assert!(t.contains("(positive_unate)"));
        assert!(t.contains("vb b 0 dc 1.800000e0"));
        // Input rises: the output rises; input falls: the output falls.
        assert!(t.contains("meas tran tout when v(y)=9.000000e-1 rise=1\n"));
        assert!(t.contains("meas tran tout when v(y)=9.000000e-1 fall=1 td="));
        assert!(t.contains("meas tran tlo when v(y)=3.600000e-1 rise=1\n"));
        assert!(!jobs.iter().any(|j| j.label.part.starts_with("independent input power")), "xnor2_1 has no holding vector");
    }

    /// mux2i_1: a timing deck per arc, S in both senses (the output rises
    /// after S rises on S when A0&!A1, falls on S when !A0&A1); an
    /// input-pin power deck per holding vector, S toggling with A0 = A1
    /// (output held high, then low) among them, its side sources at the
    /// vector and S's own source the one that moves.
    #[test]
    fn mux2i_jobs_cover_both_senses_of_s_and_s_held_high_and_low() {
        let s = setup_for("mux2i_1");
        let jobs = independent_jobs(&s, s.cells[0]);
        let parts: Vec<&str> = jobs.iter().map(|j| j.label.part.as_str()).collect();
        let mut want: Vec<String> = vec!["independent leakage".into()];
        want.extend(["A0 when !A1&!S", "A0 when A1&!S", "A1 when !A0&S", "A1 when A0&S", "S when !A0&A1", "S when A0&!A1"].iter().map(|l| format!("independent timing {l}")));
        want.extend(["A0", "A1", "S"].iter().flat_map(|p| [format!("independent acap {p}"), format!("independent ccap {p}")]));
        want.extend(["A0 when !A1&S", "A0 when A1&S", "A1 when !A0&!S", "A1 when A0&!S", "S when !A0&!A1", "S when A0&A1"].iter().map(|l| format!("independent input power {l}")));
        want.sort();
        assert_eq!(parts, want);
        let deck = |part: &str| &jobs.iter().find(|j| j.label.part == part).unwrap().deck;
        let pos = deck("independent timing S when A0&!A1");
        assert!(pos.contains("(positive_unate)") && pos.contains("va0 a0 0 dc 1.800000e0\nva1 a1 0 dc 0.000000e0\n"), "{pos}");
        assert!(pos.contains("meas tran tout when v(y)=9.000000e-1 rise=1\n") && pos.contains("meas tran tout when v(y)=9.000000e-1 fall=1 td="));
        let neg = deck("independent timing S when !A0&A1");
        assert!(neg.contains("(negative_unate)") && neg.contains("va0 a0 0 dc 0.000000e0\nva1 a1 0 dc 1.800000e0\n"), "{neg}");
        assert!(neg.contains("meas tran tout when v(y)=9.000000e-1 fall=1\n") && neg.contains("meas tran tout when v(y)=9.000000e-1 rise=1 td="));
        for (l, side) in [("S when !A0&!A1", "0.000000e0"), ("S when A0&A1", "1.800000e0")] {
            let h = deck(&format!("independent input power {l}"));
            assert!(h.contains(&format!("va0 a0 0 dc {side}\nva1 a1 0 dc {side}\n")), "{l}: {h}");
            assert!(h.contains("alter @vs[pwl] = [ 0 0 2.000000e-11 0 "), "{l}: S is the pin that moves");
            assert!(!h.contains("alter @va0[pwl]") && !h.contains("alter @va1[pwl]"), "{l}");
        }
    }

    fn item<'a>(ind: &'a Independent, label: &str, q: &str, p: Option<(usize, usize)>) -> &'a Item {
        ind.items.iter().find(|i| i.label() == label && i.quantity == q && i.point == p).unwrap_or_else(|| panic!("no {label} {q} at {p:?}"))
    }

    /// xnor2_1: on the positive-unate arc A when B, cell_rise is the delay
    /// after the input's rising edge and cell_fall after its falling edge;
    /// on the negative-unate A when !B the other way round. Each arc's
    /// sense is the DC transfer's at its own side vector.
    #[test]
    fn positive_unate_arcs_from_records() {
        let s = setup_for("xnor2_1");
        let cell = s.cells[0];
        let mut by = records(&s);
        let timing = |l: &str| label(cell, format!("independent timing {l}"));
        by.get_mut(&timing("A when B")).unwrap().insert("A_1.2.2.inrise.tout".into(), 1.45e-10);
        by.get_mut(&timing("A when !B")).unwrap().insert("A_0.2.2.inrise.tout".into(), 1.35e-10);
        let ind = independent_values(&s, cell, &by).unwrap();
        let close = |a: f64, b: f64| (a - b).abs() <= 1e-9 * b.abs();
        let p = Some((2, 2));
        assert!(close(item(&ind, "A when B", "cell_rise", p).value, 4.5e-11));
        assert!(close(item(&ind, "A when B", "cell_fall", p).value, 3e-11));
        assert!(close(item(&ind, "A when !B", "cell_fall", p).value, 3.5e-11));
        assert!(close(item(&ind, "A when !B", "cell_rise", p).value, 4e-11));
        // The output rose after the input rose: rise_power from that edge,
        // the side input B's source counted too.
        let (c, vdd) = (100e-15, 1.8);
        let q_rise = MOCK_QGND + c * vdd - (MOCK_QIN - MOCK_QIN_SIDE);
        assert!(close(item(&ind, "A when B", "rise_power", p).value, vdd * q_rise - 0.5 * c * vdd * vdd));
        let q_fall = MOCK_QGND - c * vdd + (MOCK_QIN + MOCK_QIN_SIDE);
        assert!(close(item(&ind, "A when B", "fall_power", p).value, vdd * q_fall - 0.5 * c * vdd * vdd));
        for (l, sense) in [("A when !B", -1.0), ("A when B", 1.0), ("B when !A", -1.0), ("B when A", 1.0)] {
            assert_eq!(item(&ind, l, "timing_sense", None).value, sense, "{l}");
        }
        // Four arcs of 5 points x 7 and a sense; two pins' capacitances;
        // max_capacitance and cell_leakage_power.
        assert_eq!(ind.items.len(), 4 * (5 * 7 + 1) + 2 * 3 + 2);
        // The DC transfer of A when B turned over gives -1 there, which the
        // Liberty's positive_unate fails.
        let mut flip = by.clone();
        let r = flip.get_mut(&timing("A when B")).unwrap();
        r.insert("A_1.dc.pin_low".into(), vdd);
        r.insert("A_1.dc.pin_high".into(), 0.0);
        let ind = with_consistent_cycles(independent_values(&s, cell, &flip).unwrap());
        assert_eq!(item(&ind, "A when B", "timing_sense", None).value, -1.0);
        let mut lib = lib_of(&ind);
        lib.insert(("A when B".into(), "timing_sense".into(), None), 1.0);
        assert_eq!(failed(&run(&ind, &lib)), vec!["A when B timing_sense None".to_string()]);
        // An output that settles at the negative arc's levels on the
        // positive arc is an error naming the arc.
        let mut wrong = by.clone();
        let r = wrong.get_mut(&timing("A when B")).unwrap();
        r.insert("A_1.0.0.inrise.ybeg".into(), vdd);
        r.insert("A_1.0.0.inrise.yend".into(), 0.0);
        let e = independent_values(&s, cell, &wrong).unwrap_err();
        assert!(e.contains("cell xnor2_1 arc A when B grid point (0,0), input inrise: output not settled"), "{e}");
        // An output that does not follow the pin at the arc's side vector.
        let mut flat = by.clone();
        flat.get_mut(&timing("B when A")).unwrap().insert("B_1.dc.pin_high".into(), 0.5);
        let e = independent_values(&s, cell, &flat).unwrap_err();
        assert!(e.contains("arc B when A: output does not follow the pin"), "{e}");
    }

    /// o21ai_1: every holding vector gives its input pin's rise and fall
    /// energy at each checked slew, from the ground-side charge, the input
    /// sources' charge and the load's.
    #[test]
    fn input_pin_power_from_records() {
        let s = setup_for("o21ai_1");
        let cell = s.cells[0];
        let mut by = records(&s);
        let vdd = 1.8;
        // Held high, the output ends the rising edge's window 15 mV low.
        let hold = |l: &str| label(cell, format!("independent input power {l}"));
        by.get_mut(&hold("A1 when !A2&!B1")).unwrap().insert("hold.A1_00.1.inrise.yend".into(), vdd - 0.015);
        let ind = independent_values(&s, cell, &by).unwrap();
        let close = |a: f64, b: f64| (a - b).abs() <= 1e-9 * b.abs();
        // Two side sources each take 0.25 fC; the pin's gives 3 fC when it
        // rises and takes it back when it falls.
        let e_rise = vdd * (MOCK_HOLD_QGND.0 - (MOCK_HOLD_QIN - 2.0 * MOCK_QIN_SIDE));
        let e_fall = vdd * (MOCK_HOLD_QGND.1 + (MOCK_HOLD_QIN + 2.0 * MOCK_QIN_SIDE));
        for i in 0..3 {
            let p = Some((i, 0));
            // Each named by the vector applied and the output seen held.
            for l in ["A1 when A2&B1&!Y", "B1 when !A1&!A2&Y", "A2 when A1&!B1&Y"] {
                let r = item(&ind, l, "input_rise_power", p);
                assert!(close(r.value, e_rise), "{l} {i}: {:e}", r.value);
                assert_eq!(r.load, Some(1e-15));
                assert!(close(item(&ind, l, "input_fall_power", p).value, e_fall), "{l} {i}");
            }
        }
        assert!(close(item(&ind, "A1 when !A2&!B1&Y", "input_rise_power", Some((1, 0))).value, e_rise + vdd * 1e-15 * -0.015));
        assert_eq!(item(&ind, "A1 when A2&B1&!Y", "input_rise_power", Some((0, 0))).pin, "A1");
        assert_eq!(item(&ind, "A1 when A2&B1&!Y", "input_rise_power", Some((0, 0))).when.as_deref(), Some("A2&B1&!Y"));
        // What the decks saw each pin do: seven holding vectors, and both
        // edges of each of the five arcs moving the output.
        let held: Vec<String> = ind.pin_seen.iter().filter(|p| !p.moves).map(|p| format!("{} {}", p.pin, state_name(&p.levels))).collect();
        assert_eq!(held.len(), 7);
        assert!(held.contains(&"B1 !A1&!A2&Y".to_string()) && held.contains(&"A1 A2&B1&!Y".to_string()), "{held:?}");
        let moved: Vec<String> = ind.pin_seen.iter().filter(|p| p.moves).map(|p| format!("{} {}", p.pin, state_name(&p.levels))).collect();
        assert_eq!(moved.len(), 10);
        assert!(moved.contains(&"B1 A1&!A2&Y".to_string()) && moved.contains(&"B1 A1&!A2&!Y".to_string()), "{moved:?}");
        // Five arcs of 5 x 7 and a sense, three pins' capacitances, seven
        // holding vectors of 3 slews x (2 edges and the whole pulse), and
        // the two cell items.
        // The whole pulse's supply energy of each holding vector and slew.
        for l in ["A1 when A2&B1&!Y", "B1 when !A1&!A2&Y"] {
            for i in 0..3 {
                assert!(close(item(&ind, l, "input_cycle_energy", Some((i, 0))).value, -vdd * MOCK_HOLD_QSUP), "{l} {i}");
            }
        }
        assert_eq!(ind.items.len(), 5 * 36 + 3 * 3 + 7 * 9 + 2);
    }

    /// The held output: it must start and end each window within 1 % of
    /// VDD of the function's level and never leave it by half the supply,
    /// each checked just inside and just past, above and below; a missing
    /// or garbled record or job is an error naming it.
    #[test]
    fn held_output_and_missing_hold_records_are_errors() {
        let s = setup_for("o21ai_1");
        let cell = s.cells[0];
        let base = records(&s);
        let vdd = s.cond.vdd;
        let try_with = |l: &str, name: &str, v: f64| {
            let mut b = base.clone();
            b.get_mut(&label(cell, format!("independent input power {l}"))).unwrap().insert(name.into(), v);
            independent_values(&s, cell, &b)
        };
        // A1 when A2&B1 holds Y low, A1 when A2&!B1 holds it high.
        for (l, named, id, level, away) in [("A1 when A2&B1", "A1 when A2&B1&!Y", "A1_11", 0.0, 1.0), ("A1 when A2&!B1", "A1 when A2&!B1&Y", "A1_10", vdd, -1.0)] {
            for (q, lim, what) in [("ymax", HELD, "moved between"), ("ymin", HELD, "moved between"), ("ybeg", SETTLED, "starts at"), ("yend", SETTLED, "ends at")] {
                // ymin below a low level and ymax above a high one move
                // towards the rail only: the limit there is the same.
                for dir in [away, -away] {
                    let name = format!("hold.{id}.1.infall.{q}");
                    assert!(try_with(l, &name, level + dir * 0.99 * lim * vdd).is_ok(), "{l} {q} just inside ({dir})");
                    let e = try_with(l, &name, level + dir * 1.01 * lim * vdd).unwrap_err();
                    assert!(e.contains(&format!("cell o21ai_1 input-pin power {named} slew point 1, input infall")) && e.contains(what), "{l} {q} {dir}: {e}");
                }
            }
            // The level that names the vector: read before the first
            // edge, at a rail within SETTLED, else no name and an error.
            let name = format!("hold.{id}.0.inrise.ybeg");
            assert!(try_with(l, &name, level - away * 0.99 * SETTLED * vdd).is_ok());
            let e = try_with(l, &name, level - away * 1.01 * SETTLED * vdd).unwrap_err();
            assert!(e.contains("before the pin's first edge, at neither rail"), "{e}");
        }
        let mut b = base.clone();
        b.get_mut(&label(cell, "independent input power A2 when A1&B1".into())).unwrap().remove("hold.A2_11.2.inrise.qgnd");
        assert!(independent_values(&s, cell, &b).unwrap_err().contains("record hold.A2_11.2.inrise.qgnd missing"));
        let e = try_with("B1 when !A1&!A2", "hold.B1_00.0.infall.qin_a2", f64::NAN).unwrap_err();
        assert!(e.contains("qin_a2 missing"), "{e}");
        let mut b = base.clone();
        b.remove(&label(cell, "independent input power A2 when A1&B1".into()));
        assert!(independent_values(&s, cell, &b).unwrap_err().contains("no records of the 'independent input power A2 when A1&B1' job"));
        let mut b = base.clone();
        b.remove(&label(cell, "independent timing B1 when A1&A2".into()));
        assert!(independent_values(&s, cell, &b).unwrap_err().contains("no records of the 'independent timing B1 when A1&A2' job"));
    }

    /// Input-pin power with a factor of 2 or 1/2, a sign error, or rise and
    /// fall swapped at one slew point: each caught on that item, for both
    /// holding vectors of the sample (unequal rise and fall, and rise near
    /// -fall).
    #[test]
    fn input_power_factor_two_sign_and_swap_are_caught() {
        let ind = sample_arcs();
        for l in ["A when !B", "B when !A"] {
            for p in [Some((0, 0)), Some((2, 0))] {
                for q in ["input_rise_power", "input_fall_power"] {
                    let key = (l.to_string(), q.to_string(), p);
                    for k in [2.0, 0.5, -1.0] {
                        let mut lib = lib_of(&ind);
                        *lib.get_mut(&key).unwrap() *= k;
                        assert_eq!(failed(&run(&ind, &lib)), vec![format!("{l} {q} {p:?}")], "{l} {q} {p:?} x{k}");
                    }
                }
                let mut lib = lib_of(&ind);
                let (r, f) = ((l.to_string(), "input_rise_power".to_string(), p), (l.to_string(), "input_fall_power".to_string(), p));
                let (rv, fv) = (lib[&r], lib[&f]);
                lib.insert(r, fv);
                lib.insert(f, rv);
                let mut bad = failed(&run(&ind, &lib));
                bad.sort();
                assert_eq!(bad, vec![format!("{l} input_fall_power {p:?}"), format!("{l} input_rise_power {p:?}")]);
            }
        }
        // The separation check sees the input-pin power pair too.
        let seps: Vec<Separation> = edge_separation(&ind, &PROJECT_TOLERANCES).into_iter().filter(|s| s.rise_quantity == "input_rise_power").collect();
        assert_eq!(seps.len(), 4);
        assert!(seps.iter().all(|s| s.distinguishable), "{seps:?}");
        assert_eq!(seps[0].label(), "A when !B");
    }

    /// `sample_arcs` with each holding vector's whole-pulse energy at each
    /// point: the sum of its rise and fall.
    fn sample_with_input_cycles() -> Independent {
        let mut ind = sample_arcs();
        let add: Vec<Item> = ind
            .items
            .iter()
            .filter(|i| i.quantity == "input_rise_power")
            .map(|r| {
                let f = ind.items.iter().find(|f| f.quantity == "input_fall_power" && f.label() == r.label() && f.point == r.point).unwrap();
                Item { quantity: "input_cycle_energy".into(), value: r.value + f.value, ..r.clone() }
            })
            .collect();
        ind.items.extend(add);
        ind
    }

    /// The whole pulse's supply energy of a holding vector against the
    /// written rise_power + fall_power: moved by 0.99 of its limit above or
    /// below it passes, by 1.01 fails, on that vector and point alone among
    /// the four; a split moved between the two edges keeps the sum (the
    /// edges fail, the pulse passes); a Liberty without one of the edges
    /// fails the pulse too.
    #[test]
    fn input_cycle_energy_just_inside_and_just_past() {
        let ind = sample_with_input_cycles();
        assert_eq!(ind.items.iter().filter(|i| i.quantity == "input_cycle_energy").count(), 4);
        let lib = lib_of(&ind);
        assert!(failed(&run(&ind, &lib)).is_empty());
        let t = PROJECT_TOLERANCES.input_energy;
        for (l, p) in [("A when !B", Some((2, 0))), ("B when !A", Some((0, 0)))] {
            let c = item(&ind, l, "input_cycle_energy", p).value;
            for dir in [1.0, -1.0] {
                for (k, ok) in [(0.99, true), (1.01, false)] {
                    let mut moved = ind.clone();
                    // The absolute term rules here (sums under 5 fJ), so the
                    // limit does not move with the value.
                    assert!(t.rel * (c.abs() + t.abs) < t.abs);
                    set_independent(&mut moved, l, "input_cycle_energy", p, c + dir * k * t.abs);
                    let bad = failed(&run(&moved, &lib));
                    if ok {
                        assert!(bad.is_empty(), "{l} {dir} {k}: {bad:?}");
                    } else {
                        assert_eq!(bad, vec![format!("{l} input_cycle_energy {p:?}")], "{l} {dir} {k}");
                    }
                }
            }
        }
        // 1 fJ moved from the rise to the fall of A when !B at (0,0).
        let mut lib2 = lib.clone();
        let p = Some((0, 0));
        *lib2.get_mut(&("A when !B".to_string(), "input_rise_power".to_string(), p)).unwrap() -= 1e-15;
        *lib2.get_mut(&("A when !B".to_string(), "input_fall_power".to_string(), p)).unwrap() += 1e-15;
        let mut bad = failed(&run(&ind, &lib2));
        bad.sort();
        assert_eq!(bad, vec![format!("A when !B input_fall_power {p:?}"), format!("A when !B input_rise_power {p:?}")]);
        let mut lib3 = lib.clone();
        lib3.remove(&("B when !A".to_string(), "input_fall_power".to_string(), Some((2, 0))));
        let f = run(&ind, &lib3);
        let mut bad = failed(&f);
        bad.sort();
        assert_eq!(bad, vec!["B when !A input_cycle_energy Some((2, 0))".to_string(), "B when !A input_fall_power Some((2, 0))".to_string()]);
        assert!(f.iter().any(|x| x.quantity == "input_cycle_energy" && x.reason.contains("Liberty has no rise_power + fall_power")), "{f:#?}");
    }

    /// A cell's many arcs and holding vectors: one arc's value (or one
    /// holding vector's) off its tolerance fails that item alone, named by
    /// its label; a Liberty that gives every arc of a pin its first arc's
    /// values (the lookup without `when`) fails where the arcs differ.
    #[test]
    fn one_arc_or_holding_vector_failing_among_a_cells_many() {
        let s = setup_for("o21ai_1");
        let ind = with_consistent_cycles(independent_values(&s, s.cells[0], &records(&s)).unwrap());
        assert!(failed(&run(&ind, &lib_of(&ind))).is_empty());
        let t = PROJECT_TOLERANCES;
        for side in [1.0, -1.0] {
            let mut lib = lib_of(&ind);
            let key = ("B1 when A1&!A2".to_string(), "cell_fall".to_string(), Some((2, 0)));
            let v = lib[&key];
            lib.insert(key, v + side * 1.01 * t.delay.limit(v));
            assert_eq!(failed(&run(&ind, &lib)), vec!["B1 when A1&!A2 cell_fall Some((2, 0))".to_string()]);
            let mut lib = lib_of(&ind);
            let key = ("A2 when A1&B1&!Y".to_string(), "input_fall_power".to_string(), Some((1, 0)));
            let v = lib[&key];
            lib.insert(key, v + side * 1.01 * t.input_energy.limit(v));
            // The whole pulse's energy moves by as much, and misses too.
            assert_eq!(failed(&run(&ind, &lib)), vec!["A2 when A1&B1&!Y input_fall_power Some((1, 0))".to_string(), "A2 when A1&B1&!Y input_cycle_energy Some((1, 0))".to_string()]);
        }
        // B1's arcs differ at one point; a lookup by pin alone misses there.
        let mut ind = ind;
        set_independent(&mut ind, "B1 when A1&A2", "cell_rise", Some((1, 1)), 4.2e-11);
        let lib = lib_of(&ind);
        let by_pin = |l: &str, q: &str, p: Option<(usize, usize)>| {
            let first = if l.starts_with("B1 when ") && !q.starts_with("input_") { "B1 when !A1&A2" } else { l };
            lib.get(&(first.to_string(), q.to_string(), p)).copied()
        };
        let bad: Vec<String> = compare(&ind, by_pin, &PROJECT_TOLERANCES).iter().filter(|f| f.verdict == Verdict::Fail).map(|f| format!("{} {} {:?}", f.label(), f.quantity, f.point)).collect();
        assert_eq!(bad, vec!["B1 when A1&A2 cell_rise Some((1, 1))".to_string()]);
        assert!(failed(&run(&ind, &lib)).is_empty());
    }

    /// The cell deck's value by label: an arc's table, its simulated sense,
    /// an input-pin power at (slew point, 0); an unknown label is None.
    #[test]
    fn cell_result_value_reads_arcs_and_input_power_by_label() {
        use crate::sim::result::{ArcResult, InputPower};
        use crate::table::Table;
        let t = |v: f64| Table::new(vec![1e-11, 1e-10], vec![1e-15, 5e-14], vec![vec![v, v + 1.0]; 2]);
        let arc = |when: &str, v: f64, sense: &str, after_rise: f64| ArcResult {
            pin: "A".into(),
            when: Some(when.into()),
            sense: sense.into(),
            cell_rise: t(v),
            cell_fall: t(v + 10.0),
            rise_transition: t(v + 20.0),
            fall_transition: t(v + 30.0),
            rise_power: t(v + 40.0),
            fall_power: t(v + 50.0),
            rise_vpb_energy: None,
            fall_vpb_energy: None,
            out_after_input_rise: after_rise,
            out_after_input_fall: 1.8 - after_rise,
        };
        let col = |v: f64| Table::new(vec![1e-11, 1e-10], vec![1e-15], vec![vec![v], vec![v + 1.0]]);
        let r = CellResult {
            cell: "xnor2_1".into(),
            point: Coded::NOMINAL,
            vdd: 1.8,
            arcs: vec![arc("!B", 100.0, "negative_unate", 0.0), arc("B", 200.0, "positive_unate", 1.8)],
            input_power: vec![InputPower { pin: "A".into(), when: Some("C".into()), output_high: true, rise_power: col(-3.0), fall_power: col(4.0) }],
            pin_caps: vec![],
            leakage: vec![],
        };
        assert_eq!(cell_result_value(&r, "A when !B", "cell_fall", Some((1, 1))), Some(111.0));
        assert_eq!(cell_result_value(&r, "A when B", "cell_fall", Some((1, 1))), Some(211.0));
        assert_eq!(cell_result_value(&r, "A when B", "timing_sense", None), Some(1.0));
        assert_eq!(cell_result_value(&r, "A when !B", "timing_sense", None), Some(-1.0));
        assert_eq!(cell_result_value(&r, "A when C", "input_rise_power", Some((1, 0))), Some(-2.0));
        assert_eq!(cell_result_value(&r, "A when C", "input_fall_power", Some((0, 0))), Some(4.0));
        assert_eq!(cell_result_value(&r, "A when C", "input_fall_power", Some((0, 1))), None);
        assert_eq!(cell_result_value(&r, "A when !C", "input_fall_power", Some((0, 0))), None);
        // By evaluation of the run's `when` on the gate's name of the
        // vector, which carries the output's level too.
        assert_eq!(cell_result_value(&r, "A when C&Y", "input_fall_power", Some((0, 0))), Some(4.0));
        assert_eq!(cell_result_value(&r, "A when C|Y", "input_fall_power", Some((0, 0))), None, "not a state's name");
        assert_eq!(cell_result_value(&r, "A", "cell_rise", Some((0, 0))), None);
    }
}
