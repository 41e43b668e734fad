//! SPICE deck rendering: the templates under decks/ filled for one cell at
//! one design point. Rendering is pure and deterministic (the cache key is the
//! deck text), so the same inputs always give the same bytes.

pub mod connectivity;
pub mod constraint;
pub mod kit;
pub mod lef;
pub mod models;
pub mod netlist;
pub mod switch;
pub mod template;
pub mod vth;

pub use kit::Kit;
pub use models::Models;
pub use netlist::Netlist;

use crate::cells::{ArcKind, CellDef, HoldSpec, Latch, Sense};
use crate::point::Coded;
use template::fill;

/// Everything a cell deck needs from the Liberty header and the grid.
#[derive(Clone, Debug)]
pub struct Conditions {
    pub vdd: f64,
    pub temp_c: f64,
    pub corner: String,
    /// Thresholds in percent of VDD.
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_pct_rise: f64,
    pub slew_upper_pct_rise: f64,
    pub slew_lower_pct_fall: f64,
    pub slew_upper_pct_fall: f64,
    pub slew_derate: f64,
}

/// The cell's table grid: index_1 slews (s), index_2 loads (F).
#[derive(Clone, Debug, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

/// Full 0-100 % ramp time of a source whose table slew is `slew`.
pub fn ramp_time(slew: f64, c: &Conditions) -> f64 {
    let frac = 0.5 * ((c.slew_upper_pct_rise - c.slew_lower_pct_rise) + (c.slew_upper_pct_fall - c.slew_lower_pct_fall)) / 100.0;
    slew * c.slew_derate / frac
}

/// Time each edge gets to settle: the ramp twice over, plus a margin that
/// grows with the load (60 ns/pF is several output time constants for the
/// weakest cell here). The deck checks the output settled at the window end.
pub fn edge_window(tr: f64, load: f64) -> f64 {
    2.0 * tr + 4e-9 + 60e-9 / 1e-12 * load
}

/// Format a number for a deck: fixed, round-trippable, deterministic.
pub fn num(v: f64) -> String {
    format!("{v:.6e}")
}

/// The operating-point current parts recorded per device and leakage
/// state (BSIM4 names).
pub const DEVICE_CURRENTS: [&str; 6] = ["id", "ibd", "ibs", "igidl", "igisl", "isub"];

/// Record names every cell deck must print (for a latch, its cell deck and
/// its leakage deck together).
pub fn expected_records(cell: &CellDef, netlist: &Netlist, grid: &Grid) -> Vec<String> {
    let mut v = expected_leakage_records(cell, netlist);
    v.extend(expected_transient_records(cell, grid));
    v
}

/// The leakage records: per state its current, VPB part and device
/// currents; a latch's states also record their output level.
pub fn expected_leakage_records(cell: &CellDef, netlist: &Netlist) -> Vec<String> {
    let mut v = Vec::new();
    for (k, _) in cell.leakage_states().iter().enumerate() {
        v.push(format!("leak.s{k}"));
        v.push(format!("leak.s{k}.vpb"));
        if cell.latch.is_some() {
            v.push(format!("leak.s{k}.out"));
        }
        for d in &netlist.devices {
            for q in DEVICE_CURRENTS {
                v.push(format!("leak.s{k}.{}.{q}", d.name.to_lowercase()));
            }
        }
    }
    v
}

/// The arcs' and holding vectors' records.
pub fn expected_transient_records(cell: &CellDef, grid: &Grid) -> Vec<String> {
    let mut v = Vec::new();
    for arc in cell.arcs() {
        for i in 0..grid.slews.len() {
            for j in 0..grid.loads.len() {
                for q in ARC_QUANTITIES {
                    v.push(format!("{}.{i}.{j}.{q}", arc.id()));
                }
            }
        }
    }
    for h in cell.holds() {
        for i in 0..grid.slews.len() {
            for q in HOLD_QUANTITIES {
                v.push(format!("hold.{}.{i}.{q}", h.id()));
            }
        }
    }
    v
}

pub const ARC_QUANTITIES: [&str; 12] = [
    "cell_fall",
    "fall_transition",
    "cell_rise",
    "rise_transition",
    "q_fall",
    "q_rise",
    "q_fall_vpb",
    "q_rise_vpb",
    "qin_rise",
    "qin_fall",
    "v_end_fall",
    "v_end_rise",
];

pub const HOLD_QUANTITIES: [&str; 8] = ["q_rise", "q_fall", "q_rise_vpb", "q_fall_vpb", "qin_rise", "qin_fall", "v_min", "v_max"];

/// The cell's ports as the cell deck wires its instance: VPWR and VPB on
/// their own supplies (vdd, vpb), VGND and VNB at ground, each signal pin
/// on the node of its name.
pub fn dut_ports(cell: &CellDef) -> Vec<String> {
    cell.ports
        .iter()
        .map(|p| match *p {
            "VPWR" => "vdd".to_string(),
            "VPB" => "vpb".to_string(),
            "VGND" | "VNB" => "0".to_string(),
            other => other.to_lowercase(),
        })
        .collect()
}

/// Render the cell deck for one design point.
pub fn cell_deck(models: &Models, cell: &CellDef, netlist: &Netlist, point: &Coded, cond: &Conditions, grid: &Grid, title: &str) -> String {
    let phys = point.to_physical();
    let scaled = netlist.scaled(&phys);
    let dut_ports = dut_ports(cell);
    let sources: Vec<String> = cell
        .inputs
        .iter()
        .map(|p| format!("v{} {} 0 pulse(0 0 0 1e-12 1e-12 1e-9 2e-9)", p.to_lowercase(), p.to_lowercase()))
        .collect();
    let delvto = vth::delvto_block(netlist, &phys);
    let leakage = if cell.latch.is_some() {
        "* leakage: the cell's latch leakage deck (one instance per state)\n".to_string()
    } else {
        leakage_block(cell, netlist, cond)
    };
    let arcs = arcs_block(cell, cond, grid);
    let holds = holds_block(cell, cond, grid);
    let out = fill(
        template::CELL,
        &[
            ("TITLE", title.to_string()),
            ("MODELS", models.deck_lines()),
            ("TEMP", format!("{}", cond.temp_c)),
            ("NETLIST", scaled.text()),
            ("VDD", num(cond.vdd)),
            ("DUT_PORTS", dut_ports.join(" ")),
            ("CELL", cell.name.to_string()),
            ("INPUT_SOURCES", sources.join("\n")),
            ("OUTPUT", cell.output.to_lowercase()),
            ("DELVTO", delvto),
            ("LEAKAGE", leakage),
            ("ARCS", arcs),
            ("HOLDS", holds),
        ],
    );
    out
}

fn leakage_block(cell: &CellDef, netlist: &Netlist, cond: &Conditions) -> String {
    let mut s = String::new();
    for (k, (vals, when)) in cell.leakage_states().iter().enumerate() {
        let set: Vec<String> = cell
            .inputs
            .iter()
            .zip(vals)
            .map(|(p, b)| {
                let v = if *b { num(cond.vdd) } else { num(0.0) };
                format!("alter @v{}[pulse] = [ {v} {v} 0 1e-12 1e-12 1e-9 2e-9 ]", p.to_lowercase())
            })
            .collect();
        let devices: String = netlist
            .devices
            .iter()
            .enumerate()
            .map(|(m, d)| {
                fill(
                    template::DEVICE_CURRENTS,
                    &[("K", m.to_string()), ("S", k.to_string()), ("INST", "xdut".to_string()), ("DEV", d.name.to_lowercase()), ("MODEL", d.model.clone())],
                )
            })
            .collect();
        s.push_str(&fill(
            template::LEAKAGE,
            &[("K", k.to_string()), ("WHEN", when.clone()), ("SET_INPUTS", set.join("\n")), ("DEVICE_CURRENTS", devices.trim_end().to_string())],
        ));
    }
    s
}

/// `alter` lines that hold every input but `pin` at its side value.
fn set_sides(sides: &[(&str, bool)], c: &Conditions) -> String {
    let mut s = String::new();
    for (side, high) in sides {
        let v = if *high { num(c.vdd) } else { num(0.0) };
        s.push_str(&format!("alter @v{}[pulse] = [ {v} {v} 0 1e-12 1e-12 1e-9 2e-9 ]\n", side.to_lowercase()));
    }
    s
}

/// The timing of one input pulse at table slew `slew` and load `load`: the
/// input rises at t1 and falls at t2, the run ends at t3.
struct EdgeTimes {
    tr: f64,
    w: f64,
    t1: f64,
    t2: f64,
    t3: f64,
}

fn edge_times(slew: f64, load: f64, c: &Conditions) -> EdgeTimes {
    let tr = ramp_time(slew, c);
    let w = edge_window(tr, load);
    let t1 = 0.1e-9;
    EdgeTimes { tr, w, t1, t2: t1 + w, t3: t1 + 2.0 * w }
}

fn pulse_vars(pin: &str, e: &EdgeTimes, c: &Conditions) -> Vec<(&'static str, String)> {
    vec![
        ("PIN_LC", pin.to_lowercase()),
        ("VDD", num(c.vdd)),
        ("T1", num(e.t1)),
        ("TR", num(e.tr)),
        ("PW", num(e.w - e.tr)),
        ("PER", num(4.0 * e.w)),
        ("TSTEP", num((e.tr / 100.0).min(1e-12))),
        ("TMAX", num(e.t3 / 200.0)),
        ("TSTOP", num(e.t3)),
        ("T2", num(e.t2)),
        ("T3", num(e.t3)),
    ]
}

/// Every sensitising arc (cells::CellDef::arcs) over the grid: the side
/// inputs are set, the pin pulses high then low, and the output edge that
/// follows each input edge is measured. A negative-unate arc's output falls
/// after the input rises; a positive-unate arc's rises.
fn arcs_block(cell: &CellDef, c: &Conditions, grid: &Grid) -> String {
    let mut s = String::new();
    for arc in cell.arcs() {
        if arc.kind == ArcKind::RisingEdge {
            let l = cell.latch.as_ref().expect("a rising_edge arc is a latch's");
            s.push_str(&format!("* ---- arc {} -> {} (rising_edge, {})\n", arc.deck_label(), cell.output, arc.sense.liberty()));
            s.push_str(&latch_edge_block(cell, l, &arc.id(), c, grid));
            continue;
        }
        s.push_str(&format!("* ---- arc {} -> {} ({})\n", arc.deck_label(), cell.output, arc.sense.liberty()));
        s.push_str(&set_sides(&arc.sides, c));
        let pct = |p: f64| num(c.vdd * p / 100.0);
        for (i, slew) in grid.slews.iter().enumerate() {
            for (j, load) in grid.loads.iter().enumerate() {
                let e = edge_times(*slew, *load, c);
                // (input edge, its threshold) that makes the output fall and rise,
                // and the windows of the output's fall and rise.
                let (fall_in, rise_in, fall_win, rise_win) = match arc.sense {
                    Sense::Negative => (("rise", c.input_threshold_pct_rise), ("fall", c.input_threshold_pct_fall), (e.t1, e.t2), (e.t2, e.t3)),
                    Sense::Positive => (("fall", c.input_threshold_pct_fall), ("rise", c.input_threshold_pct_rise), (e.t2, e.t3), (e.t1, e.t2)),
                    Sense::NonUnate => unreachable!("a non-unate arc is a latch's rising_edge arc, rendered above"),
                };
                let mut vars = pulse_vars(arc.pin, &e, c);
                vars.extend([
                    ("LABEL", arc.deck_label()),
                    ("SENSE", arc.sense.liberty().to_string()),
                    ("ID", arc.id()),
                    ("PIN_NODE", arc.pin.to_lowercase()),
                    ("OUTPUT", cell.output.to_lowercase()),
                    ("I", i.to_string()),
                    ("J", j.to_string()),
                    ("SLEW", num(*slew)),
                    ("LOAD", num(*load)),
                    ("IN_EDGE_CF", fall_in.0.to_string()),
                    ("VIN_TH_CF", pct(fall_in.1)),
                    ("IN_EDGE_CR", rise_in.0.to_string()),
                    ("VIN_TH_CR", pct(rise_in.1)),
                    ("F_FROM", num(fall_win.0)),
                    ("F_TO", num(fall_win.1)),
                    ("R_FROM", num(rise_win.0)),
                    ("R_TO", num(rise_win.1)),
                    ("F_END", num(fall_win.1 - 1e-12)),
                    ("R_END", num(rise_win.1 - 1e-12)),
                    ("VOUT_TH_F", pct(c.output_threshold_pct_fall)),
                    ("VOUT_TH_R", pct(c.output_threshold_pct_rise)),
                    ("V_HI_F", pct(c.slew_upper_pct_fall)),
                    ("V_LO_F", pct(c.slew_lower_pct_fall)),
                    ("V_LO_R", pct(c.slew_lower_pct_rise)),
                    ("V_HI_R", pct(c.slew_upper_pct_rise)),
                ]);
                s.push_str(&fill(template::ARC_POINT, &vars));
            }
        }
    }
    s
}

/// The load of the input-pin power runs: the grid's smallest (the output
/// holds, so its load takes no charge but for coupling).
pub fn hold_load(grid: &Grid) -> f64 {
    grid.loads[0]
}

/// Every holding vector (cells::CellDef::holds) over the grid's slews: the
/// side inputs are set so that the output holds, and the pin pulses high
/// then low; the supply charge of each input edge is its input-pin energy.
fn holds_block(cell: &CellDef, c: &Conditions, grid: &Grid) -> String {
    let mut s = String::new();
    for h in cell.holds() {
        if let Some(l) = &cell.latch {
            s.push_str(&format!("* ---- input-pin power {}: {} held {}\n", h.label(), cell.output, if h.out { "high" } else { "low" }));
            s.push_str(&latch_hold_block(cell, l, &h, c, grid));
            continue;
        }
        s.push_str(&format!("* ---- input-pin power {}: {} held {}\n", h.label(), cell.output, if h.out { "high" } else { "low" }));
        s.push_str(&set_sides(&h.sides, c));
        for (i, slew) in grid.slews.iter().enumerate() {
            let load = hold_load(grid);
            let e = edge_times(*slew, load, c);
            let mut vars = pulse_vars(h.pin, &e, c);
            vars.extend([
                ("LABEL", h.label()),
                ("ID", h.id()),
                ("OUTPUT", cell.output.to_lowercase()),
                ("LEVEL", (if h.out { "high" } else { "low" }).to_string()),
                ("I", i.to_string()),
                ("SLEW", num(*slew)),
                ("LOAD", num(load)),
            ]);
            s.push_str(&fill(template::HOLD_POINT, &vars));
        }
    }
    s
}

/// The ramp of a latch deck's edges that are not the measured one (the
/// data's edges in the enable's arc, the enable's closing edge in the
/// data's hidden power): 10 ps, 0-100 %.
pub const LATCH_FAST_EDGE: f64 = 10e-12;

/// Time a latch deck leaves after an edge that is not measured before the
/// next one (the clock buffers and the data inverter settle well within it).
pub const LATCH_SETTLE: f64 = 0.3e-9;

/// The enable's rising_edge arc over the grid (decks/latch_edge_point.sp):
/// the output rises on the first rise of the enable and falls on the second.
fn latch_edge_block(cell: &CellDef, l: &Latch, id: &str, c: &Conditions, grid: &Grid) -> String {
    let mut s = String::new();
    let pct = |p: f64| num(c.vdd * p / 100.0);
    for (i, slew) in grid.slews.iter().enumerate() {
        for (j, load) in grid.loads.iter().enumerate() {
            let tr = ramp_time(*slew, c);
            let w = edge_window(tr, *load);
            let t_c1 = 0.1e-9;
            let t_d1 = t_c1 + tr + LATCH_SETTLE;
            let t1 = t_d1 + LATCH_FAST_EDGE + LATCH_SETTLE;
            let t_c2 = t1 + w;
            let per = t_c2 - t_c1;
            let t2 = t1 + per;
            let t_d2 = t_d1 + per;
            let t3 = t2 + w;
            let vars: Vec<(&str, String)> = vec![
                ("LABEL", l.enable.to_string()),
                ("OUTPUT", cell.output.to_lowercase()),
                ("ENABLE", l.enable.to_string()),
                ("DATA", l.data_in.to_string()),
                ("EN_LC", l.enable.to_lowercase()),
                ("EN_NODE", l.enable.to_lowercase()),
                ("DATA_LC", l.data_in.to_lowercase()),
                ("I", i.to_string()),
                ("J", j.to_string()),
                ("ID", id.to_string()),
                ("SLEW", num(*slew)),
                ("LOAD", num(*load)),
                ("VDD", num(c.vdd)),
                ("TR", num(tr)),
                ("TF", num(LATCH_FAST_EDGE)),
                ("T_C1", num(t_c1)),
                ("T_C2", num(t_c2)),
                ("T_D1", num(t_d1)),
                ("T_D2", num(t_d2)),
                ("PW_LOW", num(t1 - t_c1 - tr)),
                ("PER", num(per)),
                ("PW_D", num(per - LATCH_FAST_EDGE)),
                ("PER_D", num(4.0 * per)),
                ("T1", num(t1)),
                ("T2", num(t2)),
                ("T3", num(t3)),
                ("TSTEP", num((tr / 100.0).min(1e-12))),
                ("TMAX", num(t3 / 200.0)),
                ("TSTOP", num(t3)),
                // Just before the second rise: the output rose and held
                // through the enable's closing edge and the data's fall.
                ("R_END", num(t2 - 1e-12)),
                ("F_END", num(t3 - 1e-12)),
                ("VIN_TH_R", pct(c.input_threshold_pct_rise)),
                ("VOUT_TH_F", pct(c.output_threshold_pct_fall)),
                ("VOUT_TH_R", pct(c.output_threshold_pct_rise)),
                ("V_HI_F", pct(c.slew_upper_pct_fall)),
                ("V_LO_F", pct(c.slew_lower_pct_fall)),
                ("V_LO_R", pct(c.slew_lower_pct_rise)),
                ("V_HI_R", pct(c.slew_upper_pct_rise)),
            ];
            s.push_str(&fill(template::LATCH_EDGE_POINT, &vars));
        }
    }
    s
}

/// A pulse source's parameters `V1 V2 TD TR TF PW PER`.
fn pulse(v1: f64, v2: f64, td: f64, tr: f64, tf: f64, pw: f64, per: f64) -> String {
    [v1, v2, td, tr, tf, pw, per].iter().map(|v| num(*v)).collect::<Vec<_>>().join(" ")
}

/// A latch's input-pin power over the grid's slews
/// (decks/latch_hold_point.sp). The data pin with the latch closed: the
/// enable starts high with the data at the state, closes with a fast edge,
/// then the data leaves the state and comes back. The enable with the data
/// at the state: the enable closes and opens again, the output holding.
fn latch_hold_block(cell: &CellDef, l: &Latch, h: &HoldSpec, c: &Conditions, grid: &Grid) -> String {
    let mut s = String::new();
    let q = h.stored.expect("a latch's holding vector has its state");
    let vq = if q { c.vdd } else { 0.0 };
    let vnq = c.vdd - vq;
    let load = hold_load(grid);
    for (i, slew) in grid.slews.iter().enumerate() {
        let tr = ramp_time(*slew, c);
        let w = edge_window(tr, load);
        // The pin's pulse repeats, and the second of its two cycles is the
        // one measured: the first starts from the operating point, where the
        // nodes between two off devices of the latch's tri-state stacks sit
        // at their leakage balance, not at the charge a cycle leaves on them
        // (measured: GATE when D&Q at slew point 3, 9.518 fJ from the
        // operating point against 9.263 fJ after a cycle).
        let (en_pulse, data_pulse, t0, sequence, first_is_rise) = if h.pin == l.data_in {
            // The enable closes at 0.1 ns and stays closed.
            let t0 = 0.1e-9 + LATCH_FAST_EDGE + LATCH_SETTLE;
            let en = pulse(c.vdd, 0.0, 0.1e-9, LATCH_FAST_EDGE, LATCH_FAST_EDGE, 1.0, 2.0);
            let d = pulse(vq, vnq, t0, tr, tr, w - tr, 2.0 * w);
            let seq = format!(
                "The enable closes at 1e-10 s with a fast edge; the data leaves the state at {} and comes back at {}, twice (period {}); the second time is measured.",
                num(t0),
                num(t0 + w),
                num(2.0 * w)
            );
            (en, d, t0, seq, !q)
        } else {
            let t0 = 0.1e-9;
            let en = pulse(c.vdd, 0.0, t0, tr, tr, w - tr, 2.0 * w);
            let d = pulse(vq, vq, 0.0, LATCH_FAST_EDGE, LATCH_FAST_EDGE, 1.0, 2.0);
            let seq = format!("The data stays at the state; the enable falls at {} and rises at {}, twice (period {}); the second time is measured.", num(t0), num(t0 + w), num(2.0 * w));
            (en, d, t0, seq, false)
        };
        let t1 = t0 + 2.0 * w;
        let (t2, t3) = (t1 + w, t1 + 2.0 * w);
        let (r, f) = if first_is_rise { ((t1, t2), (t2, t3)) } else { ((t2, t3), (t1, t2)) };
        let vars: Vec<(&str, String)> = vec![
            ("LABEL", h.label()),
            ("OUTPUT", cell.output.to_lowercase()),
            ("LEVEL", (if h.out { "high" } else { "low" }).to_string()),
            ("ENABLE", l.enable.to_string()),
            ("DATA", l.data_in.to_string()),
            ("PIN", h.pin.to_string()),
            ("SEQUENCE", sequence),
            ("EN_LC", l.enable.to_lowercase()),
            ("DATA_LC", l.data_in.to_lowercase()),
            ("PIN_LC", h.pin.to_lowercase()),
            ("EN_PULSE", en_pulse),
            ("DATA_PULSE", data_pulse),
            ("I", i.to_string()),
            ("ID", h.id()),
            ("SLEW", num(*slew)),
            ("LOAD", num(load)),
            ("T1", num(t0)),
            ("TSTEP", num((tr / 100.0).min(1e-12))),
            ("TMAX", num(t3 / 200.0)),
            ("TSTOP", num(t3)),
            ("R_FROM", num(r.0)),
            ("R_TO", num(r.1)),
            ("F_FROM", num(f.0)),
            ("F_TO", num(f.1)),
        ];
        s.push_str(&fill(template::LATCH_HOLD_POINT, &vars));
    }
    s
}

/// A latch's leakage deck for one design point (decks/latch_leakage.sp):
/// one instance per consistent state, inputs tied to the state's levels, the
/// storage nodes .nodeset to the state, one operating point for all.
pub fn latch_leakage_deck(models: &Models, cell: &CellDef, netlist: &Netlist, point: &Coded, cond: &Conditions, title: &str) -> String {
    let l = cell.latch.as_ref().expect("a latch");
    let phys = point.to_physical();
    let scaled = netlist.scaled(&phys);
    let states = cell.leakage_states();
    let lv = |b: bool| num(if b { cond.vdd } else { 0.0 });
    let mut inst = String::new();
    let mut delvto = String::new();
    let mut body = String::new();
    let ndev = netlist.devices.len();
    for (k, (_, when)) in states.iter().enumerate() {
        let (d, g, q) = cell.latch_states(l)[k];
        let ports: Vec<String> = cell
            .ports
            .iter()
            .map(|p| match *p {
                "VPWR" => format!("vdd{k}"),
                "VPB" => format!("vpb{k}"),
                "VGND" | "VNB" => "0".to_string(),
                other => format!("{}{k}", other.to_lowercase()),
            })
            .collect();
        inst.push_str(&format!("* state {k}: {when}\n"));
        inst.push_str(&format!("vvpwr{k} vdd{k} 0 {}\nvvpb{k} vpb{k} 0 {}\n", num(cond.vdd), num(cond.vdd)));
        inst.push_str(&format!("v{}{k} {}{k} 0 {}\n", l.data_in.to_lowercase(), l.data_in.to_lowercase(), lv(d)));
        inst.push_str(&format!("v{}{k} {}{k} 0 {}\n", l.enable.to_lowercase(), l.enable.to_lowercase(), lv(g)));
        inst.push_str(&format!("xs{k} {} {}\n", ports.join(" "), cell.name));
        inst.push_str(&format!(".nodeset v(xs{k}.{})={} v(xs{k}.{})={}\n", l.node_state, lv(q), l.node_state_n, lv(!q)));
        delvto.push_str(&vth::delvto_block_for(netlist, &phys, &format!("xs{k}"), k * ndev));
        let devices: String = netlist
            .devices
            .iter()
            .enumerate()
            .map(|(m, dv)| {
                fill(
                    template::DEVICE_CURRENTS,
                    &[("K", (k * ndev + m).to_string()), ("S", k.to_string()), ("INST", format!("xs{k}")), ("DEV", dv.name.to_lowercase()), ("MODEL", dv.model.clone())],
                )
            })
            .collect();
        body.push_str(&fill(
            template::LATCH_LEAKAGE_STATE,
            &[("K", k.to_string()), ("WHEN", when.clone()), ("OUTPUT", cell.output.to_lowercase()), ("DEVICE_CURRENTS", devices.trim_end().to_string())],
        ));
    }
    fill(
        template::LATCH_LEAKAGE,
        &[
            ("TITLE", title.to_string()),
            ("MODELS", models.deck_lines()),
            ("TEMP", format!("{}", cond.temp_c)),
            ("NETLIST", scaled.text()),
            ("INSTANCES", inst.trim_end().to_string()),
            ("DELVTO", delvto.trim_end().to_string()),
            ("STATES", body.trim_end().to_string()),
        ],
    )
}
