//! Independent measurements of every Liberty entry type at the nominal point,
//! each made another way than the cell deck (decks/cell.sp), and their
//! comparison with the Liberty values.
//!
//! - cell_rise/cell_fall, rise/fall_transition: a PWL input (not PULSE) of the
//!   same 20-80 % slew, Gear integration, a tran of its own per edge started
//!   from the settled state, crossing times from `when` measures; delays and
//!   slews are computed here from the crossing times.
//! - rise_power/fall_power: from the ground-side current, not the supply's.
//!   By charge conservation the charge VPWR gave is what left through
//!   VGND/VNB plus what the load took (C times its actual voltage change)
//!   less what the input sources pushed in (gate charge that left through
//!   the supply rails); E = VDD*Q - the cell deck's share of C*V^2.
//! - cycle_energy: one tran with both edges; the VPWR energy over the cycle
//!   must equal rise_power + fall_power + C*V^2 whatever the split.
//! - capacitance: small-signal input admittance, C = Im(Y)/(2 pi f), at a
//!   few frequencies at each bias of a DC sweep of the pin over 0..VDD with
//!   the side inputs at their non-controlling value; the output follows the
//!   DC transfer, so Miller feedback is included. Its mean over the sweep is
//!   the quasi-static charge for a full swing over VDD.
//! - rise/fall_capacitance: a constant current charges (discharges) the pin
//!   from one rail; the time it takes to reach the other rail times the
//!   current is the charge of the full swing, over VDD. The full swing, not
//!   20-80 %: the Liberty value is the charge of the whole edge, and most of
//!   the Miller charge falls inside 20-80 %, so a 20-80 % figure is larger.
//! - timing_sense: the sign of the output change between the pin's two DC
//!   levels (-1 negative_unate, +1 positive_unate).
//! - leakage: the VGND+VNB current at each state by `op`, with gmin and
//!   abstol a thousand and a hundred times finer than the cell deck's.
//! - cell_leakage_power: the mean over the states of those leakage decks.
//! - max_capacitance: the greatest load at which the timing decks ran and
//!   found the output settled at its function's levels (the decks check
//!   every edge; an unsettled one is an error, never a value).
//!
//! Every deck here simulates the kit's own transistor netlist of the cell
//! (read in place from its sky130_fd_sc_hd.spice, `kit_netlist_setup`), not
//! ours from cells/: the Liberty comes from our netlist, so a netlist that
//! differs from the kit cell it is sized like shows as a value.
use crate::cells::CellDef;
use crate::deck::template::fill;
use crate::deck::{num, ramp_time, Grid};
use crate::point::Coded;
use crate::sim::characterise::Setup;
use crate::sim::ngspice::JobLabel;
use crate::sim::pool::{Job, Pool};
use crate::sim::result::CellResult;
use crate::sim::Records;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

pub const CELL: &str = include_str!("../../decks/check_cell.sp");
pub const EDGE: &str = include_str!("../../decks/check_edge.sp");
pub const CYCLE: &str = include_str!("../../decks/check_cycle.sp");
pub const ACBIAS: &str = include_str!("../../decks/check_acbias.sp");
pub const LEAK: &str = include_str!("../../decks/check_leak.sp");
pub const CCAP: &str = include_str!("../../decks/check_ccap.sp");

/// Simulator options of the transient and AC decks: the cell deck's
/// tolerances (which held delays within 0.3 % of a 0.05 ps fixed step) with
/// Gear integration in place of its trapezoidal rule.
const TRAN_OPTIONS: &str = "gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-7 trtol=1 chgtol=1e-17 method=gear";
/// Leakage: gmin 1e-15 S on each junction is 1.8 fA at 1.8 V, several
/// percent of the smallest states (about 30 fA); 1e-18 S leaves under 0.1 %.
const LEAK_OPTIONS: &str = "gmin=1e-18 abstol=1e-17 reltol=1e-5 vntol=1e-8";

/// AC frequencies (Hz): a decade apart and low, so that the three agree
/// (checked) if the measurement is quasi-static. Low because the node
/// between two series NMOS, with both nearly off, has a pole near 10-100 kHz:
/// on nand2_1 pin B the mean capacitance is 0.8 % lower at 100 kHz than at
/// 10 Hz, and 0.04 % lower at 1 kHz.
pub const AC_F_LO: f64 = 10.0;
pub const AC_F_HI: f64 = 1e3;
pub const AC_FREQS: usize = 3;
/// Bias steps of the pin's DC sweep: 5 mV at 1.8 V, fine enough for the
/// narrow Miller peak at the switching point (checked against 2.5 mV: the
/// mean moved by under 0.05 %).
pub const AC_STEPS: usize = 360;
/// Largest spread allowed between the AC frequencies' means.
pub const AC_QUASI_STATIC_SPREAD: f64 = 0.005;
/// Constant-current drive: the current is set from the pin's gate area so
/// that the full swing takes about CCAP_SWING_S; the tran runs three times
/// as long. Slow enough that a 0.5 fF-loaded output follows the pin.
pub const CCAP_SWING_S: f64 = 1e-9;
/// Rough gate capacitance per um^2 (F) for that estimate only: Cox of the
/// 4.15 nm oxide plus overlaps, not a measured value.
const CCAP_EST_F_PER_UM2: f64 = 10e-15;
/// A settled output is within this fraction of VDD of its rail.
pub const SETTLED: f64 = 0.01;

/// The grid points checked on each arc: the four table corners and the
/// centre.
pub fn check_points(grid: &Grid) -> Vec<(usize, usize)> {
    let (a, b) = (grid.slews.len() - 1, grid.loads.len() - 1);
    vec![(0, 0), (0, b), (a, 0), (a, b), (a / 2, b / 2)]
}

/// One independently measured value, in SI units.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Item {
    /// The input pin (Liberty related_pin or the capacitance's pin); the
    /// output pin for max_capacitance; empty for cell_leakage_power, an
    /// attribute of the cell.
    pub pin: String,
    /// Liberty's name: cell_rise, cell_fall, rise_transition,
    /// fall_transition, rise_power, fall_power, cycle_energy, capacitance,
    /// rise_capacitance, fall_capacitance, timing_sense (-1/+1),
    /// max_capacitance or cell_leakage_power.
    pub quantity: String,
    /// Grid point (index_1, index_2) of table quantities.
    pub point: Option<(usize, usize)>,
    /// The load at that point (F): cycle_energy needs C*V^2.
    pub load: Option<f64>,
    pub value: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LeakItem {
    pub when: String,
    /// VDD times the VGND+VNB current (W).
    pub power: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Independent {
    pub cell: String,
    pub vdd: f64,
    pub items: Vec<Item>,
    pub leakage: Vec<LeakItem>,
}

fn label(cell: &CellDef, part: String) -> JobLabel {
    JobLabel { cell: cell.name.to_string(), part, point: "nominal (independent)".into() }
}

/// Subcircuit port -> testbench node.
fn dut_ports(cell: &CellDef, suffix: &str) -> String {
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

/// The output level for the pin at `pin_high` with the sides sensitizing.
fn out_level(cell: &CellDef, pin: &str, pin_high: bool) -> bool {
    let sides = first_arc_sides(cell, pin);
    let v: Vec<bool> = cell.inputs.iter().map(|p| if *p == pin { pin_high } else { sides.iter().find(|(s, _)| s == p).map(|(_, h)| *h).unwrap_or(true) }).collect();
    cell.eval(&v)
}

/// The side vector of the first sensitising arc of `pin`.
fn first_arc_sides(cell: &CellDef, pin: &str) -> Vec<(&'static str, bool)> {
    cell.arcs().into_iter().find(|a| a.pin == pin).map(|a| a.sides).unwrap_or_default()
}

fn side_sources(setup: &Setup, cell: &CellDef, pin: &str) -> String {
    first_arc_sides(cell, pin)
        .iter()
        .map(|(s, high)| format!("v{} {} 0 dc {}\n", s.to_lowercase(), s.to_lowercase(), num(if *high { setup.cond.vdd } else { 0.0 })))
        .collect()
}

fn cell_deck(setup: &Setup, cell: &CellDef, title: &str, method: &str, options: &str, instances: &str, sources: &str, body: &str) -> String {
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
struct EdgeTimes {
    tr: f64,
    t1: f64,
    tstop: f64,
    tstep: f64,
    tmax: f64,
}

/// The ramp starts at 20 ps; the output then gets 5 ns plus 60 ns per pF of
/// load to settle (the weakest output here settles to 0.1 % in about half).
fn edge_times(setup: &Setup, slew: f64, load: f64) -> EdgeTimes {
    let tr = ramp_time(slew, &setup.cond);
    let t1 = 20e-12;
    let tstop = t1 + tr + 5e-9 + 60e-9 / 1e-12 * load;
    EdgeTimes { tr, t1, tstop, tstep: (tr / 100.0).min(1e-12), tmax: tstop / 200.0 }
}

const EDGES: [(&str, bool); 2] = [("inrise", true), ("infall", false)];

fn timing_deck(setup: &Setup, cell: &CellDef, pin: &str) -> (String, Vec<String>) {
    let c = &setup.cond;
    let grid = &setup.grids[cell.name];
    let vdd = c.vdd;
    let pct = |p: f64| num(vdd * p / 100.0);
    let out = cell.output.to_lowercase();
    let pin_lc = pin.to_lowercase();
    let mut body = String::new();
    let mut expected = Vec::new();
    for (i, j) in check_points(grid) {
        let (slew, load) = (grid.slews[i], grid.loads[j]);
        let et = edge_times(setup, slew, load);
        for (edge, in_rise) in EDGES {
            let out_rises = out_level(cell, pin, in_rise) && !out_level(cell, pin, !in_rise);
            let key = format!("{pin}.{i}.{j}.{edge}");
            let mut qin = String::new();
            for s in &cell.inputs {
                let s = s.to_lowercase();
                qin.push_str(&format!("meas tran qin_{s} integ i(v{s}) from=0 to={}\necho IRS {key}.qin_{s} $&qin_{s}\n", num(et.tstop)));
                expected.push(format!("{key}.qin_{s}"));
            }
            let (vlo, vhi) = if out_rises { (c.slew_lower_pct_rise, c.slew_upper_pct_rise) } else { (c.slew_lower_pct_fall, c.slew_upper_pct_fall) };
            body.push_str(&fill(
                EDGE,
                &[
                    ("PIN", pin.to_string()),
                    ("I", i.to_string()),
                    ("J", j.to_string()),
                    ("IN_EDGE", if in_rise { "rising".into() } else { "falling".into() }),
                    ("TR", num(et.tr)),
                    ("SLEW", num(slew)),
                    ("LOAD", num(load)),
                    ("PIN_LC", pin_lc.clone()),
                    ("V0", num(if in_rise { 0.0 } else { vdd })),
                    ("V1", num(if in_rise { vdd } else { 0.0 })),
                    ("T1", num(et.t1)),
                    ("T1R", num(et.t1 + et.tr)),
                    ("TSTEP", num(et.tstep)),
                    ("TSTOP", num(et.tstop)),
                    ("TMAX", num(et.tmax)),
                    ("VIN_TH", pct(if in_rise { c.input_threshold_pct_rise } else { c.input_threshold_pct_fall })),
                    ("IN_DIR", if in_rise { "rise".into() } else { "fall".into() }),
                    ("OUTPUT", out.clone()),
                    ("VOUT_TH", pct(if out_rises { c.output_threshold_pct_rise } else { c.output_threshold_pct_fall })),
                    ("OUT_DIR", if out_rises { "rise".into() } else { "fall".into() }),
                    ("V_LO", pct(vlo)),
                    ("V_HI", pct(vhi)),
                    ("T0", num(0.0)),
                    ("T_END", num(et.tstop - 1e-12)),
                    ("QIN", qin.trim_end().to_string()),
                    ("KEY", key.clone()),
                ],
            ));
            for q in ["tin", "tout", "tlo", "thi", "qgnd", "ybeg", "yend"] {
                expected.push(format!("{key}.{q}"));
            }
        }
        // The full cycle: up, settle, down, settle.
        let t2 = et.tstop;
        let tstop = 2.0 * et.tstop - et.t1;
        let key = format!("{pin}.{i}.{j}.cycle");
        body.push_str(&fill(
            CYCLE,
            &[
                ("PIN", pin.to_string()),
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
                ("KEY", key.clone()),
            ],
        ));
        for q in ["qsup", "ymid", "yend"] {
            expected.push(format!("{key}.{q}"));
        }
    }
    let sources = format!("v{pin_lc} {pin_lc} 0 pwl(0 0 1 0)\n{}", side_sources(setup, cell, pin));
    let instances = format!("Xdut {} {}\ncload {out} 0 1f", dut_ports(cell, ""), cell.name);
    let deck = cell_deck(
        setup,
        cell,
        &format!("{} pin {pin}: delay, transition and energy", cell.name),
        "PWL input, Gear integration, one tran per edge; energy from the ground-side current.",
        TRAN_OPTIONS,
        &instances,
        &sources,
        &body,
    );
    (deck, expected)
}

fn acap_deck(setup: &Setup, cell: &CellDef, pin: &str) -> (String, Vec<String>) {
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
    // The DC transfer's end points give the timing sense.
    for (name, v) in [("y_in_low", 0.0), ("y_in_high", vdd)] {
        body.push_str(&format!("alter v{pin_lc} dc = {}\nop\nlet yo = v({out})\necho IRS {pin}.{name} $&yo\ndestroy all\n", num(v)));
        expected.push(format!("{pin}.{name}"));
    }
    let load = setup.grids[cell.name].loads[0];
    let sources = format!("v{pin_lc} {pin_lc} 0 dc 0 ac 1\n{}", side_sources(setup, cell, pin));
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
fn ccap_current(setup: &Setup, cell: &CellDef, pin: &str) -> f64 {
    gate_area(setup, cell, pin) * CCAP_EST_F_PER_UM2 * setup.cond.vdd / CCAP_SWING_S
}

const CCAP_ONSET: f64 = 1e-12;

fn ccap_deck(setup: &Setup, cell: &CellDef, pin: &str) -> (String, Vec<String>) {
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
        side_sources(setup, cell, pin)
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

fn leak_deck(setup: &Setup, cell: &CellDef) -> (String, Vec<String>) {
    let mut body = String::new();
    let mut expected = Vec::new();
    for (k, (vals, when)) in cell.leakage_states().iter().enumerate() {
        let set: Vec<String> = cell
            .inputs
            .iter()
            .zip(vals)
            .map(|(p, b)| format!("alter v{} dc = {}", p.to_lowercase(), num(if *b { setup.cond.vdd } else { 0.0 })))
            .collect();
        body.push_str(&fill(LEAK, &[("K", k.to_string()), ("WHEN", when.clone()), ("SET_INPUTS", set.join("\n"))]));
        expected.push(format!("leak.s{k}"));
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
        let n = crate::deck::netlist::kit_netlist(&kit_spice, c.kit_name, c.name)?;
        if n.ports != c.ports {
            return Err(format!("kit {} has pins {:?}, cell {} has {:?}", c.kit_name, n.ports, c.name, c.ports));
        }
        s.netlists.insert(c.name.to_string(), n);
    }
    s.models = crate::sim::characterise::models_for(&s.kit, &s.cond.corner, s.netlists.values())?;
    Ok(s)
}

/// Every independent job for one cell at the nominal point, sorted by label.
pub fn independent_jobs(setup: &Setup, cell: &CellDef) -> Vec<Job> {
    let mut jobs = Vec::new();
    let (deck, expected) = leak_deck(setup, cell);
    jobs.push(Job { label: label(cell, "independent leakage".into()), deck, expected, staged: setup.staged() });
    for pin in &cell.inputs {
        for (part, (deck, expected)) in [
            ("timing", timing_deck(setup, cell, pin)),
            ("acap", acap_deck(setup, cell, pin)),
            ("ccap", ccap_deck(setup, cell, pin)),
        ] {
            jobs.push(Job { label: label(cell, format!("independent {part} {pin}")), deck, expected, staged: setup.staged() });
        }
    }
    jobs.sort_by(|a, b| a.label.cmp(&b.label));
    jobs
}

fn getter<'a>(cell: &'a CellDef, part: &'a str, r: &'a Records) -> impl Fn(&str) -> Result<f64, String> + 'a {
    move |name: &str| {
        r.get(name)
            .copied()
            .filter(|v| v.is_finite())
            .ok_or_else(|| format!("cell {} {part}: record {name} missing", cell.name))
    }
}

fn records_of<'a>(cell: &CellDef, part: &str, by_job: &'a BTreeMap<JobLabel, Records>) -> Result<&'a Records, String> {
    by_job
        .get(&label(cell, part.to_string()))
        .ok_or_else(|| format!("cell {}: no records of the '{part}' job", cell.name))
}

/// Build the independent values from the records of `independent_jobs`.
pub fn independent_values(setup: &Setup, cell: &CellDef, by_job: &BTreeMap<JobLabel, Records>) -> Result<Independent, String> {
    let c = &setup.cond;
    let vdd = c.vdd;
    let grid = &setup.grids[cell.name];
    let mut items = Vec::new();
    let item = |pin: &str, q: &str, point: Option<(usize, usize)>, load: Option<f64>, value: f64| Item {
        pin: pin.to_string(),
        quantity: q.to_string(),
        point,
        load,
        value,
    };
    for pin in &cell.inputs {
        // Timing and energy.
        let part = format!("independent timing {pin}");
        let r = records_of(cell, &part, by_job)?;
        let get = getter(cell, &part, r);
        for (i, j) in check_points(grid) {
            let load = grid.loads[j];
            let at = format!("cell {} pin {pin} grid point ({i},{j})", cell.name);
            for (edge, in_rise) in EDGES {
                let key = format!("{pin}.{i}.{j}.{edge}");
                let out_rises = out_level(cell, pin, in_rise) && !out_level(cell, pin, !in_rise);
                let (y0, y1) = (get(&format!("{key}.ybeg"))?, get(&format!("{key}.yend"))?);
                let (want0, want1) = if out_rises { (0.0, vdd) } else { (vdd, 0.0) };
                if (y0 - want0).abs() > SETTLED * vdd || (y1 - want1).abs() > SETTLED * vdd {
                    return Err(format!("{at}, input {edge}: output not settled at its function's levels (start {y0:.4} V, end {y1:.4} V)"));
                }
                let delay = get(&format!("{key}.tout"))? - get(&format!("{key}.tin"))?;
                let (tlo, thi) = (get(&format!("{key}.tlo"))?, get(&format!("{key}.thi"))?);
                let slew = if out_rises { thi - tlo } else { tlo - thi } / c.slew_derate;
                if !(slew > 0.0) {
                    return Err(format!("{at}, input {edge}: transition {slew:e} s is not positive"));
                }
                let mut qin = 0.0;
                for s in &cell.inputs {
                    // i(v) is the current into the source's + node.
                    qin -= get(&format!("{key}.qin_{}", s.to_lowercase()))?;
                }
                let q_vpwr = get(&format!("{key}.qgnd"))? + load * (y1 - y0) - qin;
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
                items.push(item(pin, d, Some((i, j)), Some(load), delay));
                items.push(item(pin, t, Some((i, j)), Some(load), slew));
                items.push(item(pin, e, Some((i, j)), Some(load), energy));
            }
            let key = format!("{pin}.{i}.{j}.cycle");
            let (ym, ye) = (get(&format!("{key}.ymid"))?, get(&format!("{key}.yend"))?);
            let (after_up, after_down) = (out_level(cell, pin, true), out_level(cell, pin, false));
            let lvl = |b: bool| if b { vdd } else { 0.0 };
            if (ym - lvl(after_up)).abs() > SETTLED * vdd || (ye - lvl(after_down)).abs() > SETTLED * vdd {
                return Err(format!("{at}, cycle: output not settled (after the rise {ym:.4} V, at the end {ye:.4} V)"));
            }
            items.push(item(pin, "cycle_energy", Some((i, j)), Some(load), -vdd * get(&format!("{key}.qsup"))?));
        }

        // Capacitance by AC over the DC sweep, and the timing sense.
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
        items.push(item(pin, "capacitance", None, None, means[0]));
        let (ylo, yhi) = (get(&format!("{pin}.y_in_low"))?, get(&format!("{pin}.y_in_high"))?);
        if (yhi - ylo).abs() < 0.5 * vdd {
            return Err(format!("cell {} pin {pin}: output does not follow the pin (input low {ylo:.4} V, high {yhi:.4} V)", cell.name));
        }
        items.push(item(pin, "timing_sense", None, None, (yhi - ylo).signum()));

        // Rise/fall capacitance by constant-current charge.
        let part = format!("independent ccap {pin}");
        let r = records_of(cell, &part, by_job)?;
        let get = getter(cell, &part, r);
        let i0 = ccap_current(setup, cell, pin);
        // Charge of the PWL current up to t: it ramps over the onset.
        let q = |t: f64| i0 * (t - 0.5 * CCAP_ONSET);
        let (tr, tf) = (get(&format!("{pin}.ccap.trise"))?, get(&format!("{pin}.ccap.tfall"))?);
        let (yr, yf) = (get(&format!("{pin}.ccap.yr"))?, get(&format!("{pin}.ccap.yf"))?);
        let lvl = |b: bool| if b { vdd } else { 0.0 };
        if (yr - lvl(out_level(cell, pin, true))).abs() > SETTLED * vdd || (yf - lvl(out_level(cell, pin, false))).abs() > SETTLED * vdd {
            return Err(format!("cell {} pin {pin}: output not settled when the driven pin reached the rail ({yr:.4} V, {yf:.4} V)", cell.name));
        }
        items.push(item(pin, "rise_capacitance", None, None, q(tr) / vdd));
        items.push(item(pin, "fall_capacitance", None, None, q(tf) / vdd));
    }

    // Every timing item above comes from an edge whose output settled at
    // its function's levels (checked, else an error): their greatest load is
    // the greatest the independent decks drove.
    let cmax = greatest_settled_load(&items).ok_or_else(|| format!("cell {}: no timing deck ran, so no load is known to settle", cell.name))?;
    items.push(item(cell.output, "max_capacitance", None, Some(cmax), cmax));

    let part = "independent leakage";
    let r = records_of(cell, part, by_job)?;
    let get = getter(cell, part, r);
    let mut leakage = Vec::new();
    for (k, (_, when)) in cell.leakage_states().iter().enumerate() {
        let i = get(&format!("leak.s{k}"))?;
        if !(i > 0.0) {
            return Err(format!("cell {} leakage state {when}: VGND current {i:e} A is not positive", cell.name));
        }
        leakage.push(LeakItem { when: when.clone(), power: vdd * i });
    }
    // cell_leakage_power: each state equally likely, as the kit's is.
    items.push(item("", "cell_leakage_power", None, None, mean_leakage(&leakage)));
    Ok(Independent { cell: cell.name.to_string(), vdd, items, leakage })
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
fn least_greatest(v: &[f64]) -> (f64, f64) {
    v.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), x| (a.min(*x), b.max(*x)))
}

/// Run the jobs on `pool` and build the values; every failed job is named.
pub fn run_independent(setup: &Setup, cell: &CellDef, pool: &Pool) -> Result<Independent, String> {
    let (results, _) = pool.run(independent_jobs(setup, cell))?;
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
    independent_values(setup, cell, &by)
}

/// The cell deck's value of an entry, in the terms of `compare`'s
/// `lib_values`, as the Liberty writer has it: capacitance is the mean of
/// rise and fall, timing_sense the sense the run simulated (the settled
/// output after the input rose against after it fell, as the accuracy
/// gates read it), max_capacitance the greatest load of the tables and
/// cell_leakage_power the mean over the states.
pub fn cell_result_value(r: &CellResult, pin: &str, q: &str, point: Option<(usize, usize)>) -> Option<f64> {
    match q {
        "leakage_power" => return r.leakage.iter().find(|l| l.when == pin).map(|l| r.vdd * l.current),
        "cell_leakage_power" => return (!r.leakage.is_empty()).then(|| r.cell_leakage_power()),
        "max_capacitance" => return crate::predict::liberty_out::max_load(r),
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
    let a = r.arc(pin)?;
    if q == "timing_sense" {
        return Some(super::accuracy::simulated_sense(a, r.vdd));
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
///   delay); 1 % is four times that and fifty times below a factor of 2.
///   0.2 ps covers delays near zero, where 1 % is below the runs' time
///   resolution.
/// - transition 1 % / 0.2 ps: measured agreement 0.2 %; same reasoning.
/// - energy 1 % / 0.2 fJ: measured 0.16 % wherever |E| > 10 fJ; at the
///   small loads fall_power is the difference of two terms of 1-3 fJ
///   (VDD*Q and C*V^2/2) and the methods agree within 0.05 fJ there.
/// - cycle energy 1 % / 0.2 fJ: measured 0.6 % (0.05 fJ) at the smallest.
/// - capacitance 2 % / 0.01 fF: the cell deck measures the charge of a
///   0.2 ns edge, this check the quasi-static one; on the pins low in a
///   series stack the stack's inner node does not settle within an edge and
///   the edge charge is up to 0.8 % below (measured, nand3_1 C).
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

fn judge(pin: &str, q: &str, point: Option<(usize, usize)>, lib: Option<f64>, ind: f64, tol: Option<Tol>, what: &str) -> Finding {
    let mut f = Finding {
        pin: pin.to_string(),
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

/// Compare every independent value with Liberty's. `lib_values(pin,
/// quantity, point)` gives a Liberty value in SI units: timing and power
/// tables at a grid point, capacitances with no point, timing_sense as -1
/// (negative_unate) or +1 (positive_unate), leakage_power with the state's
/// `when` in place of the pin, max_capacitance with the output pin and
/// cell_leakage_power with an empty pin. A missing value fails, never skips.
pub fn compare(indep: &Independent, lib_values: impl Fn(&str, &str, Option<(usize, usize)>) -> Option<f64>, tol: &Tolerances) -> Vec<Finding> {
    let mut out = Vec::new();
    if indep.items.is_empty() || indep.leakage.is_empty() {
        out.push(judge(&indep.cell, "independent values", None, None, f64::NAN, None, "value"));
        out.last_mut().unwrap().reason = format!("cell {}: the independent measurement is empty ({} items, {} leakage states)", indep.cell, indep.items.len(), indep.leakage.len());
    }
    for it in &indep.items {
        let t = tol.for_quantity(&it.quantity);
        let (lib, what) = if it.quantity == "cycle_energy" {
            let r = lib_values(&it.pin, "rise_power", it.point);
            let f = lib_values(&it.pin, "fall_power", it.point);
            let lib = match (r, f, it.load) {
                (Some(r), Some(f), Some(c)) => Some(r + f + c * indep.vdd * indep.vdd),
                _ => None,
            };
            (lib, format!("rise_power + fall_power at this point (rise {r:?}, fall {f:?}, load {:?})", it.load))
        } else {
            (lib_values(&it.pin, &it.quantity, it.point), it.quantity.clone())
        };
        out.push(judge(&it.pin, &it.quantity, it.point, lib, it.value, t, &what));
    }
    for l in &indep.leakage {
        let lib = lib_values(&l.when, "leakage_power", None);
        out.push(judge(&l.when, "leakage_power", None, lib, l.power, tol.for_quantity("leakage_power"), "leakage_power"));
    }
    out
}

/// The rise/fall pairs whose swap the comparison must be able to see.
pub const EDGE_PAIRS: [(&str, &str); 4] = [
    ("cell_rise", "cell_fall"),
    ("rise_transition", "fall_transition"),
    ("rise_power", "fall_power"),
    ("rise_capacitance", "fall_capacitance"),
];

/// Whether a swap of one rise/fall pair at one point is caught.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Separation {
    pub pin: String,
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

/// Per pin, pair and point: do rise and fall differ by more than twice the
/// tolerance?
pub fn edge_separation(indep: &Independent, tol: &Tolerances) -> Vec<Separation> {
    let mut out = Vec::new();
    for (rq, fq) in EDGE_PAIRS {
        for r in indep.items.iter().filter(|i| i.quantity == rq) {
            let Some(f) = indep.items.iter().find(|i| i.quantity == fq && i.pin == r.pin && i.point == r.point) else { continue };
            let t = tol.for_quantity(rq).expect("edge pairs have tolerances");
            let needed = 2.0 * t.limit(r.value).max(t.limit(f.value));
            out.push(Separation {
                pin: r.pin.clone(),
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
mod tests {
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

    fn setup() -> Setup {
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
        // One tran per edge (two per point) plus the cycle, over five points.
        assert_eq!(t.matches("\ntran ").count(), 15);
        assert!(t.contains("meas tran tout when v(y)=9.000000e-1 fall=1"));
        assert!(t.contains("meas tran tout when v(y)=9.000000e-1 rise=1"));
        assert!(t.contains("integ i(vvgnd)"));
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
        assert_eq!(jobs[2].expected, vec!["leak.s0".to_string(), "leak.s1".into()]);
    }

    /// Records a well-behaved inverter run would give.
    fn records(s: &Setup) -> BTreeMap<JobLabel, Records> {
        let vdd = s.cond.vdd;
        let mut by = BTreeMap::new();
        for j in independent_jobs(s, s.cells[0]) {
            let mut r = Records::new();
            for name in &j.expected {
                let rising = name.contains(".inrise.");
                let v = match name.rsplit('.').next().unwrap() {
                    "tin" => 1e-10,
                    "tout" => if rising { 1.3e-10 } else { 1.4e-10 },
                    "thi" => if rising { 1.2e-10 } else { 1.6e-10 },
                    "tlo" => if rising { 1.5e-10 } else { 1.25e-10 },
                    "qgnd" => 5e-15,
                    "qin_a" => if rising { -4e-15 } else { 4e-15 },
                    "ybeg" => if rising { vdd } else { 0.0 },
                    "yend" => if rising { 0.0 } else { vdd },
                    "qsup" => -1e-14,
                    "ymid" => 0.0,
                    "y_in_low" => vdd,
                    "y_in_high" => 0.0,
                    "trise" | "tfall" => 1e-9,
                    "yr" => 0.0,
                    "yf" => vdd,
                    _ if name.contains(".acap.") => 2e-15,
                    _ if name.starts_with("leak.") => 1e-12,
                    other => panic!("no test value for {other} ({name})"),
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
        assert_eq!(ind.leakage[1].when, "A");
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
            b.get_mut(&timing).unwrap().insert("A.0.0.cycle.ymid".into(), 0.9);
        });
        assert!(e.contains("cycle: output not settled"), "{e}");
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
        assert!(e.contains("state !A") && e.contains("not positive"), "{e}");
        let e = edit(&|b| {
            b.get_mut(&timing).unwrap().insert("A.0.0.inrise.qgnd".into(), f64::NAN);
        });
        assert!(e.contains("qgnd missing"), "{e}");
    }

    /// A small independent set: every table quantity of pin A at two grid
    /// points (loads 10 and 20 fF), the pin's capacitances and sense, the
    /// output's max_capacitance, two leakage states and their mean.
    fn sample() -> Independent {
        let it = |q: &str, point: Option<(usize, usize)>, load: f64, v: f64| Item { pin: "A".into(), quantity: q.into(), point, load: point.map(|_| load), value: v };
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
            Item { pin: "Y".into(), quantity: "max_capacitance".into(), point: None, load: Some(20e-15), value: 20e-15 },
            Item { pin: "".into(), quantity: "cell_leakage_power".into(), point: None, load: None, value: 0.5 * (1e-12 + 2e-9) },
        ]);
        Independent { cell: "inv_4".into(), vdd: 1.8, items, leakage: vec![LeakItem { when: "!A".into(), power: 1e-12 }, LeakItem { when: "A".into(), power: 2e-9 }] }
    }

    /// Set one independent value (leakage_power by its state's `when`).
    fn set_independent(ind: &mut Independent, pin: &str, q: &str, p: Option<(usize, usize)>, v: f64) {
        if q == "leakage_power" {
            ind.leakage.iter_mut().find(|l| l.when == pin).unwrap().power = v;
        } else {
            ind.items.iter_mut().find(|i| i.pin == pin && i.quantity == q && i.point == p).unwrap_or_else(|| panic!("no {pin} {q} {p:?}")).value = v;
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
            let g = |q: &str| lib[&(c.pin.clone(), q.to_string(), c.point)];
            c.value = g("rise_power") + g("fall_power") + c.load.unwrap() * vdd * vdd;
        }
        lib
    }

    type Lib = HashMap<(String, String, Option<(usize, usize)>), f64>;

    fn lib_of(ind: &Independent) -> Lib {
        let mut m: Lib = ind.items.iter().filter(|i| i.quantity != "cycle_energy").map(|i| ((i.pin.clone(), i.quantity.clone(), i.point), i.value)).collect();
        for l in &ind.leakage {
            m.insert((l.when.clone(), "leakage_power".into(), None), l.power);
        }
        m
    }

    fn run(ind: &Independent, lib: &Lib) -> Vec<Finding> {
        compare(ind, |p, q, pt| lib.get(&(p.to_string(), q.to_string(), pt)).copied(), &PROJECT_TOLERANCES)
    }

    fn failed(f: &[Finding]) -> Vec<String> {
        f.iter().filter(|x| x.verdict == Verdict::Fail).map(|x| format!("{} {} {:?}", x.pin, x.quantity, x.point)).collect()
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
    /// among the sample's others (two grid points, two states).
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
                    let mut ind = sample();
                    let lib = if q == "cycle_energy" {
                        // The Liberty's rise_power (and the independent one
                        // with it) such that rise + fall + C*V^2 is off the
                        // independent cycle energy v by k limits.
                        let c = ind.items.iter().find(|i| i.quantity == q && i.point == p).unwrap().load.unwrap();
                        let f = find(&ind, "fall_power", p).value;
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
        for q in ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power", "cycle_energy", "capacitance", "rise_capacitance", "fall_capacitance", "leakage_power", "cell_leakage_power", "max_capacitance"] {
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
        let empty = Independent { cell: "inv_4".into(), vdd: 1.8, items: vec![], leakage: vec![] };
        assert_eq!(failed(&run(&empty, &Lib::new())).len(), 1);
        // A quantity without a tolerance fails.
        let mut odd = sample();
        odd.items.push(Item { pin: "A".into(), quantity: "cell_rize".into(), point: None, load: None, value: 1.0 });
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
}
