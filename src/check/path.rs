//! The timed-path check: one path of the mapped test design, timed by
//! OpenSTA with the Liberty under test and by ngspice on our transistor
//! netlists, both edges within the specification's timed-path limit (10 %).
//!
//! The path is the longest input-to-output path by cell count among those
//! that cross at least one o21ai_1 and one xnor2_1 (PATH_MUST_CROSS; ties:
//! input name, then instance and pin names). The other inputs are held at the first
//! vector, in binary order, that sensitizes it: every gate on the path sees
//! its side pins steady at values that let the path pin control the output,
//! so the transition travels this path alone. Under that vector each cell on
//! the path takes one of its sensitising arcs (cells::CellDef::arcs: the pin
//! and the side values, with the arc's sense); a non-unate cell (xnor2_1)
//! takes its positive or its negative arc by its side value, so the edge at
//! each net follows those arcs. OpenSTA is given the same vector by
//! set_case_analysis (sta/path_arrival.tcl): every timing group of our cells
//! has a `when`, and without case analysis OpenSTA keeps every conditional
//! arc of a pin and takes the slowest, of either sense for xnor2_1. Its
//! report must walk the same pins with the same edge at each.
//!
//! A second path is timed the same way: the longest one through the latch
//! (LATCH_PATH_MUST_CROSS) from its data pin to its output, in its
//! transparent phase. Its side vector holds the latch's enable high (a
//! closed latch holds a value no vector decides, so no path through it
//! toggles); OpenSTA, told the enable is high by set_case_analysis, times
//! the latch's D->Q arc inside the path, and the spice bench runs the
//! latch's transistor netlist with its enable at VDD. The gate passes only
//! if both paths do (TimedPaths).
use super::sta::{path_arrivals, sta_times_clean, Edge, PathReport};
use super::synth::{map_design, Netlist};
use crate::cells;
use crate::deck::Kit;
use crate::sim::ngspice::run_deck;
use crate::sim::{JobLabel, Records};
use crate::limits::{CORNER, PATH_LIMIT, TEMP_C, VDD};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// A timed path goes through at least this many cells.
pub const MIN_PATH_CELLS: usize = 5;
/// Cells the timed path must cross, one arc of each at least: o21ai_1, a
/// cell with three side vectors on one pin (B1), and xnor2_1, the non-unate
/// cell, so that the path check judges the conditional arcs of both.
pub const PATH_MUST_CROSS: [&str; 2] = ["o21ai_1", "xnor2_1"];
/// The cell the second timed path must cross: the latch, from its data pin
/// to its output with its enable held high (its transparent phase), so that
/// the path check judges the latch's D->Q arc inside a path of cells.
pub const LATCH_PATH_MUST_CROSS: [&str; 1] = ["dlxtp_1"];
/// The timed paths, each by the cells it must cross: the combinational
/// path, then the path through the latch.
pub const TIMED_PATHS: [&[&str]; 2] = [&PATH_MUST_CROSS, &LATCH_PATH_MUST_CROSS];

/// The test design of the synth and timed-path gates, under the project
/// root, and its constraints (chain.sdc: all inputs and outputs, so it
/// serves any design; SPEC.md records its values).
pub const PATH_DESIGN: &str = "tests/cases/signoff.v";
pub const PATH_SDC: &str = "tests/cases/chain.sdc";
pub const PATH_TOP: &str = "signoff";

/// The constraint values of the timed-path check as chain.sdc sets them, for
/// a test that compares them with the specification's.
pub fn chain_sdc(root: &Path) -> Result<PathSdc, String> {
    let p = root.join(PATH_SDC);
    let text = std::fs::read_to_string(&p).map_err(|e| format!("cannot read SDC {}: {e}", p.display()))?;
    read_path_sdc(&text, &p.display().to_string())
}

/// The SDC values the spice bench reproduces (ns, pF as in the SDC).
#[derive(Clone, Debug, PartialEq)]
pub struct PathSdc {
    /// set_input_transition: the 20-80 % slew of every input.
    pub input_transition_ns: f64,
    /// set_load on the outputs.
    pub load_pf: f64,
}

/// Read set_input_transition and set_load from SDC text; each must appear
/// exactly once with a number.
pub fn read_path_sdc(text: &str, what: &str) -> Result<PathSdc, String> {
    let mut found: BTreeMap<&str, Vec<f64>> = BTreeMap::new();
    for (k, line) in text.lines().enumerate() {
        let line = line.split('#').next().unwrap_or("");
        let toks: Vec<&str> = line.split_whitespace().collect();
        let Some(cmd) = toks.first() else { continue };
        for key in ["set_input_transition", "set_load"] {
            if *cmd == key {
                let v = toks[1..]
                    .iter()
                    .find(|t| !t.starts_with('-'))
                    .and_then(|t| t.parse::<f64>().ok())
                    .filter(|v| v.is_finite() && *v > 0.0)
                    .ok_or_else(|| format!("SDC {what} line {}: {key} has no positive value", k + 1))?;
                found.entry(key).or_default().push(v);
            }
        }
    }
    let one = |key: &str| -> Result<f64, String> {
        match found.get(key).map(|v| v.as_slice()) {
            Some([v]) => Ok(*v),
            Some(vs) => Err(format!("SDC {what}: {key} appears {} times; the bench needs one value", vs.len())),
            None => Err(format!("SDC {what}: no {key}")),
        }
    };
    Ok(PathSdc { input_transition_ns: one("set_input_transition")?, load_pf: one("set_load")? })
}

/// One cell on the path, entered at `pin` from `from_net`.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Hop {
    pub instance: String,
    pub pin: String,
    pub cell: String,
    pub from_net: String,
    pub to_net: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct TimedPath {
    pub input: String,
    pub output: String,
    pub hops: Vec<Hop>,
}

impl TimedPath {
    pub fn instances(&self) -> Vec<String> {
        self.hops.iter().map(|h| h.instance.clone()).collect()
    }
}

/// A path with the side vector that sensitizes it and, for each hop, the
/// sensitising arc of its cell that the vector selects.
#[derive(Clone, Debug, PartialEq)]
pub struct SensitizedPath {
    pub path: TimedPath,
    /// Every other input port and its value, in port order.
    pub sides: Vec<(String, bool)>,
    /// One arc per hop, in path order.
    pub arcs: Vec<cells::ArcSpec>,
}

impl SensitizedPath {
    /// The edge entering each hop, then the output's edge, for an `input`
    /// edge at the path input: a negative arc flips the edge, a positive
    /// arc keeps it.
    pub fn edges(&self, input: Edge) -> Vec<Edge> {
        let mut e = vec![input];
        for a in &self.arcs {
            let last = *e.last().expect("starts with the input edge");
            e.push(if a.sense == cells::Sense::Negative { last.flip() } else { last });
        }
        e
    }

    /// The output's edge for an `input` edge.
    pub fn output_edge(&self, input: Edge) -> Edge {
        *self.edges(input).last().expect("at least the input edge")
    }

    /// Each hop's arc in words: "_20_ xnor2_1 A when B (positive_unate)".
    pub fn arc_names(&self) -> Vec<String> {
        self.path.hops.iter().zip(&self.arcs).map(|(h, a)| format!("{} {} {} ({})", h.instance, h.cell, a.label(), a.sense.liberty())).collect()
    }
}

/// The path must cross at least one arc of each cell of `cells`; an error
/// names the cells it misses and the cells it does cross.
pub fn check_crosses(sp: &SensitizedPath, cells: &[&str]) -> Result<(), String> {
    let missing: Vec<&str> = cells.iter().copied().filter(|c| !sp.path.hops.iter().any(|h| h.cell == *c)).collect();
    if missing.is_empty() {
        return Ok(());
    }
    Err(format!(
        "the timed path {} -> {} crosses no arc of {} (it must cross at least one arc of each of {}); its arcs: {}",
        sp.path.input,
        sp.path.output,
        missing.join(", "),
        cells.join(", "),
        if sp.arcs.is_empty() { "none".to_string() } else { sp.arc_names().join(", ") }
    ))
}

fn cell_def(cell: &str, inst: &str) -> Result<&'static cells::CellDef, String> {
    cells::find(cell).ok_or_else(|| format!("instance {inst}: cell {cell} is not one of ours (no logic function known)"))
}

fn is_const(net: &str) -> Option<bool> {
    match net {
        "1'h0" | "1'b0" => Some(false),
        "1'h1" | "1'b1" => Some(true),
        _ => None,
    }
}

/// Net aliases from `assign lhs = rhs;`: every name to its source net.
fn canon_map(nl: &Netlist) -> BTreeMap<String, String> {
    let mut m: BTreeMap<String, String> = nl.assigns.iter().cloned().collect();
    let keys: Vec<String> = m.keys().cloned().collect();
    for k in keys {
        let mut v = m[&k].clone();
        let mut n = 0;
        while let Some(next) = m.get(&v) {
            v = next.clone();
            n += 1;
            if n > m.len() {
                break;
            }
        }
        m.insert(k, v);
    }
    m
}

fn canon<'a>(m: &'a BTreeMap<String, String>, net: &'a str) -> &'a str {
    m.get(net).map(|s| s.as_str()).unwrap_or(net)
}

/// Rank of a candidate suffix: longer first, then smaller names.
type Suffix = (Vec<(String, String)>, String);

fn better(a: &Suffix, b: &Suffix) -> bool {
    a.0.len() > b.0.len() || (a.0.len() == b.0.len() && (&a.0, &a.1) < (&b.0, &b.1))
}

/// The longest input-to-output path by cell count; ties go to the smaller
/// input name, then the smaller (instance, pin) sequence, then output name.
pub fn longest_path(nl: &Netlist) -> Result<TimedPath, String> {
    longest_path_through(nl, &[])
}

/// The longest input-to-output path by cell count among the paths that
/// cross at least one instance of each cell of `must` (ties as in
/// longest_path). A path enters a latch only at its data pin, and only when
/// the latch's cell is in `must`. abc maps the critical path of a design
/// onto its fastest cells (nand2_1, inv_4 with the written tables), so the
/// longest path of the whole design seldom crosses the slower o21ai_1 and
/// xnor2_1; the path check times the longest one that does. An error names the cells of
/// `must` the netlist does not use, or says that no one path crosses them
/// all.
pub fn longest_path_through(nl: &Netlist, must: &[&str]) -> Result<TimedPath, String> {
    if must.len() > 16 {
        return Err(format!("a path can be asked to cross at most 16 cells, not {}", must.len()));
    }
    let cm = canon_map(nl);
    // sinks of each net: (instance index, pin)
    let mut sinks: BTreeMap<String, Vec<(usize, String)>> = BTreeMap::new();
    let mut out_net: Vec<String> = Vec::new();
    // bit of each instance's cell in `must` (0 if none)
    let mut bit: Vec<u32> = Vec::new();
    for (k, inst) in nl.instances.iter().enumerate() {
        let def = cell_def(&inst.cell, &inst.name)?;
        for p in &def.inputs {
            let net = inst.pins.get(*p).ok_or_else(|| format!("instance {}: input pin {p} unconnected", inst.name))?;
            // A latch is crossed from its data pin only (its enable starts a
            // clock arc, not a data path), and only by a path asked to cross
            // its cell: the combinational path stays combinational.
            if let Some(l) = &def.latch {
                if *p != l.data_in || !must.contains(&inst.cell.as_str()) {
                    continue;
                }
            }
            sinks.entry(canon(&cm, net).to_string()).or_default().push((k, p.to_string()));
        }
        let y = inst.pins.get(def.output).ok_or_else(|| format!("instance {}: output pin {} unconnected", inst.name, def.output))?;
        out_net.push(canon(&cm, y).to_string());
        bit.push(must.iter().position(|c| *c == inst.cell).map(|j| 1u32 << j).unwrap_or(0));
    }
    let mut outputs_of: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for o in &nl.outputs {
        outputs_of.entry(canon(&cm, o).to_string()).or_default().push(o.clone());
    }
    struct Graph<'a> {
        nl: &'a Netlist,
        sinks: BTreeMap<String, Vec<(usize, String)>>,
        out_net: Vec<String>,
        bit: Vec<u32>,
        outputs_of: BTreeMap<String, Vec<String>>,
    }
    // best suffix from `net` to an output that crosses every cell whose bit
    // is set in `need`, by depth-first search with memo
    fn best_from(g: &Graph, net: &str, need: u32, memo: &mut BTreeMap<(String, u32), Option<Suffix>>, onstack: &mut BTreeSet<String>) -> Result<Option<Suffix>, String> {
        if let Some(m) = memo.get(&(net.to_string(), need)) {
            return Ok(m.clone());
        }
        if !onstack.insert(net.to_string()) {
            return Err(format!("combinational loop through net {net}"));
        }
        let mut best: Option<Suffix> = if need == 0 { g.outputs_of.get(net).and_then(|o| o.iter().min()).map(|o| (Vec::new(), o.clone())) } else { None };
        for (k, pin) in g.sinks.get(net).map(|v| v.as_slice()).unwrap_or(&[]) {
            if let Some((rest, out)) = best_from(g, &g.out_net[*k], need & !g.bit[*k], memo, onstack)? {
                let mut hops = vec![(g.nl.instances[*k].name.clone(), pin.clone())];
                hops.extend(rest);
                let cand = (hops, out);
                if best.as_ref().map(|b| better(&cand, b)).unwrap_or(true) {
                    best = Some(cand);
                }
            }
        }
        onstack.remove(net);
        memo.insert((net.to_string(), need), best.clone());
        Ok(best)
    }
    let g = Graph { nl, sinks, out_net, bit, outputs_of };
    let all: u32 = if must.is_empty() { 0 } else { (1u32 << must.len()) - 1 };
    let mut memo = BTreeMap::new();
    let mut onstack = BTreeSet::new();
    let mut best: Option<(String, Suffix)> = None;
    let mut inputs = nl.inputs.clone();
    inputs.sort();
    for i in &inputs {
        if let Some(s) = best_from(&g, canon(&cm, i), all, &mut memo, &mut onstack)? {
            // inputs in name order: replace only on a strictly longer path
            if best.as_ref().map(|(_, b)| s.0.len() > b.0.len()).unwrap_or(true) {
                best = Some((i.clone(), s));
            }
        }
    }
    let (input, (hops, output)) = best.ok_or_else(|| {
        if must.is_empty() {
            return format!("design {} has no path from an input to an output", nl.module);
        }
        let unused: Vec<&str> = must.iter().copied().filter(|c| !nl.instances.iter().any(|i| i.cell == *c)).collect();
        if unused.is_empty() {
            format!("design {}: no input-to-output path crosses an instance of each of {} (each is used, on different paths)", nl.module, must.join(", "))
        } else {
            format!("design {}: no input-to-output path crosses an instance of each of {}: the mapped netlist uses no {}", nl.module, must.join(", "), unused.join(", no "))
        }
    })?;
    if hops.len() < MIN_PATH_CELLS {
        return Err(format!(
            "design {}: the longest path ({input} -> {output}){} has {} cells; the timed path needs at least {MIN_PATH_CELLS}",
            nl.module,
            if must.is_empty() { String::new() } else { format!(" through {}", must.join(" and ")) },
            hops.len()
        ));
    }
    let by_name: BTreeMap<&str, usize> = nl.instances.iter().enumerate().map(|(k, i)| (i.name.as_str(), k)).collect();
    let mut from = canon(&cm, &input).to_string();
    let mut path = Vec::new();
    for (name, pin) in hops {
        let k = by_name[name.as_str()];
        let inst = &nl.instances[k];
        path.push(Hop { instance: name, pin, cell: inst.cell.clone(), from_net: from.clone(), to_net: g.out_net[k].clone() });
        from = g.out_net[k].clone();
    }
    Ok(TimedPath { input, output, hops: path })
}

/// Logic value of every net for one input vector (`values`: input port ->
/// value). Nets are keyed by their canonical name (assigns resolved). A
/// latch with its enable high passes its data; with it low it holds a state
/// the vector does not decide, so its output, and every net that reads it,
/// has no value in the map (a path through it does not toggle).
pub fn evaluate(nl: &Netlist, values: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>, String> {
    let cm = canon_map(nl);
    let mut v: BTreeMap<String, bool> = BTreeMap::new();
    for i in &nl.inputs {
        let b = values.get(i).ok_or_else(|| format!("no value for input {i}"))?;
        v.insert(canon(&cm, i).to_string(), *b);
    }
    // Nets a closed latch holds, and the nets computed from them.
    let mut held: BTreeSet<String> = BTreeSet::new();
    let mut left: Vec<usize> = (0..nl.instances.len()).collect();
    while !left.is_empty() {
        let before = left.len();
        let mut still = Vec::new();
        for k in left {
            let inst = &nl.instances[k];
            let def = cell_def(&inst.cell, &inst.name)?;
            let mut ins = Vec::new();
            let mut reads_held = false;
            for p in &def.inputs {
                let net = inst.pins.get(*p).ok_or_else(|| format!("instance {}: input pin {p} unconnected", inst.name))?;
                match is_const(canon(&cm, net)).or_else(|| v.get(canon(&cm, net)).copied()) {
                    Some(b) => ins.push(b),
                    None if held.contains(canon(&cm, net)) => {
                        reads_held = true;
                        ins.push(false);
                    }
                    None => break,
                }
            }
            if ins.len() < def.inputs.len() {
                still.push(k);
                continue;
            }
            let y = canon(&cm, inst.pins.get(def.output).ok_or_else(|| format!("instance {}: output pin {} unconnected", inst.name, def.output))?).to_string();
            match if reads_held { None } else { def.transparent(&ins) } {
                Some(b) => v.insert(y, b),
                None => {
                    held.insert(y);
                    None
                }
            };
        }
        if still.len() == before {
            let names: Vec<&str> = still.iter().map(|k| nl.instances[*k].name.as_str()).collect();
            return Err(format!("cannot evaluate instance(s) {} (undriven input or loop)", names.join(", ")));
        }
        left = still;
    }
    Ok(v)
}

/// The design's net values with the path input low and with it high, the
/// other inputs at the side values: what sensitize and path_arcs both judge
/// a hop by.
struct Toggle {
    cm: BTreeMap<String, String>,
    lo: BTreeMap<String, bool>,
    hi: BTreeMap<String, bool>,
}

impl Toggle {
    fn new(nl: &Netlist, input: &str, sides: &[(String, bool)]) -> Result<Toggle, String> {
        let mut vals: BTreeMap<String, bool> = sides.iter().cloned().collect();
        vals.insert(input.to_string(), false);
        let lo = evaluate(nl, &vals)?;
        vals.insert(input.to_string(), true);
        let hi = evaluate(nl, &vals)?;
        Ok(Toggle { cm: canon_map(nl), lo, hi })
    }

    /// A net's value with the input low and with it high (a constant is
    /// the same in both; an unknown net is None).
    fn values(&self, net: &str) -> (Option<bool>, Option<bool>) {
        let net = canon(&self.cm, net);
        let v = |m: &BTreeMap<String, bool>| is_const(net).or_else(|| m.get(net).copied());
        (v(&self.lo), v(&self.hi))
    }

    fn toggles(&self, net: &str) -> bool {
        let (a, b) = self.values(net);
        a != b
    }

    /// The values of the side pins (every input of `inst` but `pin`), in
    /// the cell's input order, when each is steady and known while the
    /// input toggles; else Ok(Err(the first side pin that is not)). An
    /// unconnected input is an error.
    fn steady_sides(&self, inst: &super::synth::Instance, def: &cells::CellDef, pin: &str) -> Result<Result<Vec<(&'static str, bool)>, &'static str>, String> {
        let mut out = Vec::new();
        for p in def.inputs.iter().filter(|p| **p != pin) {
            let net = inst.pins.get(*p).ok_or_else(|| format!("instance {}: input pin {p} unconnected", inst.name))?;
            match self.values(net) {
                (Some(a), Some(b)) if a == b => out.push((*p, a)),
                _ => return Ok(Err(*p)),
            }
        }
        Ok(Ok(out))
    }
}

/// The instance of hop `h` and its cell.
fn hop_instance<'a>(by_name: &BTreeMap<&str, &'a super::synth::Instance>, h: &Hop) -> Result<(&'a super::synth::Instance, &'static cells::CellDef), String> {
    let inst = *by_name.get(h.instance.as_str()).ok_or_else(|| format!("path instance {} is not in the netlist", h.instance))?;
    Ok((inst, cell_def(&inst.cell, &inst.name)?))
}

/// Side-input values (in port order) that sensitize `path`: the first vector
/// in binary order (first side input most significant) under which toggling
/// the path input toggles every net of the path, each path gate's side pins
/// stay put and let the path pin control the gate, and the output toggles.
pub fn sensitize(nl: &Netlist, path: &TimedPath) -> Result<Vec<(String, bool)>, String> {
    let sides: Vec<String> = nl.inputs.iter().filter(|i| **i != path.input).cloned().collect();
    if sides.len() > 20 {
        return Err(format!("design {} has {} side inputs; the search covers at most 20", nl.module, sides.len()));
    }
    let by_name: BTreeMap<&str, &super::synth::Instance> = nl.instances.iter().map(|i| (i.name.as_str(), i)).collect();
    let n = sides.len();
    'vector: for k in 0..(1u64 << n) {
        let side_vals: Vec<(String, bool)> = sides.iter().enumerate().map(|(j, s)| (s.clone(), (k >> (n - 1 - j)) & 1 == 1)).collect();
        let t = Toggle::new(nl, &path.input, &side_vals)?;
        for h in &path.hops {
            if !t.toggles(&h.from_net) || !t.toggles(&h.to_net) {
                continue 'vector;
            }
            let (inst, def) = hop_instance(&by_name, h)?;
            let Ok(steady) = t.steady_sides(inst, def, &h.pin)? else {
                continue 'vector;
            };
            // The path pin controls the gate under the steady side values
            // (a latch: only with its enable high).
            let with = |x: bool| -> Vec<bool> { def.inputs.iter().map(|p| steady.iter().find(|(q, _)| q == p).map_or(x, |(_, v)| *v)).collect() };
            match (def.transparent(&with(false)), def.transparent(&with(true))) {
                (Some(lo), Some(hi)) if lo != hi => {}
                _ => continue 'vector,
            }
        }
        if !t.toggles(&path.output) {
            continue;
        }
        return Ok(side_vals);
    }
    Err(format!(
        "design {}: no side-input vector sensitizes the path {} -> {} ({})",
        nl.module,
        path.input,
        path.output,
        path.instances().join(" ")
    ))
}

/// The arc each hop of `path` takes under the side values `sides`: its pin
/// and the steady values of its other pins, looked up among the cell's
/// sensitising arcs. A hop whose side pins toggle or whose pin values make
/// no arc of the cell is an error: the vector does not sensitize the path.
pub fn path_arcs(nl: &Netlist, path: &TimedPath, sides: &[(String, bool)]) -> Result<Vec<cells::ArcSpec>, String> {
    let t = Toggle::new(nl, &path.input, sides)?;
    let by_name: BTreeMap<&str, &super::synth::Instance> = nl.instances.iter().map(|i| (i.name.as_str(), i)).collect();
    let mut arcs = Vec::new();
    for h in &path.hops {
        let (inst, def) = hop_instance(&by_name, h)?;
        let side_vals = t.steady_sides(inst, def, &h.pin)?.map_err(|p| format!("instance {} ({}): side pin {p} is not steady while {} toggles: the vector does not sensitize the path", inst.name, inst.cell, path.input))?;
        let arc = def
            .arcs()
            .into_iter()
            .find(|a| a.pin == h.pin && a.sides.iter().map(|(p, v)| (*p, *v)).eq(side_vals.iter().copied()))
            .ok_or_else(|| format!("instance {} ({}): pin {} with {} is no sensitising arc of the cell", inst.name, inst.cell, h.pin, cells::label_of(&h.pin, &side_vals)))?;
        arcs.push(arc);
    }
    Ok(arcs)
}

/// `path` with the first side vector that sensitizes it (sensitize) and the
/// arc each hop takes under it (path_arcs).
pub fn sensitized_path(nl: &Netlist, path: &TimedPath) -> Result<SensitizedPath, String> {
    let sides = sensitize(nl, path)?;
    let arcs = path_arcs(nl, path, &sides)?;
    Ok(SensitizedPath { path: path.clone(), sides, arcs })
}

/// SPICE-safe node name for a net.
fn node(net: &str) -> String {
    if let Some(b) = is_const(net) {
        return if b { "vdd".into() } else { "0".into() };
    }
    let s: String = net.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect();
    format!("n_{s}")
}

/// Port order of `.subckt name ...` in a cell netlist text.
fn subckt_ports(text: &str, cell: &str) -> Result<Vec<String>, String> {
    for l in text.lines() {
        let t: Vec<&str> = l.split_whitespace().collect();
        if t.len() >= 2 && t[0].eq_ignore_ascii_case(".subckt") && t[1] == cell {
            return Ok(t[2..].iter().take_while(|p| !p.contains('=')).map(|p| p.to_string()).collect());
        }
    }
    Err(format!("cell netlist has no .subckt {cell}"))
}

/// Timing of the spice bench (s): first input edge, each edge's window.
fn bench_times(path: &TimedPath, sdc: &PathSdc) -> (f64, f64, f64) {
    let ramp = sdc.input_transition_ns * 1e-9 / 0.6;
    let t1 = 1e-9;
    // A few ns per edge plus 0.5 ns per stage: several times any path delay
    // of these cells at the SDC load. The bench checks the output settled.
    let window = 4e-9 + 0.5e-9 * path.hops.len() as f64 + 10.0 * ramp;
    (ramp, t1, window)
}

/// Record names the path deck prints.
pub fn path_records() -> Vec<String> {
    ["path.rise", "path.fall", "path.v0", "path.v1", "path.v2"].iter().map(|s| s.to_string()).collect()
}

/// The ngspice deck of the mapped netlist: the input driven by a ramp whose
/// 20-80 % time is the SDC input transition (rising first, then falling),
/// side inputs at their constants, outputs loaded by the SDC load.
/// `subckts` maps each cell name to its netlist text.
pub fn path_deck(models: &crate::deck::Models, subckts: &BTreeMap<String, String>, nl: &Netlist, sp: &SensitizedPath, sdc: &PathSdc) -> Result<String, String> {
    let (path, sides) = (&sp.path, &sp.sides);
    let cm = canon_map(nl);
    let (ramp, t1, w) = bench_times(path, sdc);
    let t2 = t1 + w;
    let tstop = t2 + w;
    let f = |v: f64| format!("{v:.6e}");
    let mut d = String::new();
    d.push_str(&format!("* irsmith timed path of {}: {} -> {} through {}\n", nl.module, path.input, path.output, path.instances().join(" ")));
    for a in sp.arc_names() {
        d.push_str(&format!("*   arc {a}\n"));
    }
    d.push_str(&models.deck_lines());
    d.push('\n');
    // The same temperature and tolerance as the cell characterisation decks.
    d.push_str(&format!(".option temp={TEMP_C} tnom={TEMP_C}\n.option reltol=1e-4\n\n"));
    let used: BTreeSet<&str> = nl.instances.iter().map(|i| i.cell.as_str()).collect();
    for c in &used {
        let text = subckts.get(*c).ok_or_else(|| format!("no transistor netlist for cell {c}"))?;
        d.push_str(text.trim_end());
        d.push_str("\n\n");
    }
    d.push_str(&format!("vvpwr vdd 0 {}\n", f(VDD)));
    // Aliased nets (assign) are joined by zero-volt sources.
    for (k, (lhs, _)) in nl.assigns.iter().enumerate() {
        let (a, b) = (node(lhs), node(canon(&cm, lhs)));
        if a != b {
            d.push_str(&format!("valias{k} {a} {b} 0\n"));
        }
    }
    for inst in &nl.instances {
        let ports = subckt_ports(&subckts[&inst.cell], &inst.cell)?;
        let mut nodes = Vec::new();
        for p in &ports {
            let n = match p.as_str() {
                "VPWR" | "VPB" => "vdd".to_string(),
                "VGND" | "VNB" => "0".to_string(),
                _ => node(canon(
                    &cm,
                    inst.pins.get(p).ok_or_else(|| format!("instance {}: pin {p} of {} unconnected", inst.name, inst.cell))?,
                )),
            };
            nodes.push(n);
        }
        for p in inst.pins.keys() {
            if !ports.contains(p) {
                return Err(format!("instance {}: pin {p} is not a port of .subckt {}", inst.name, inst.cell));
            }
        }
        let name: String = inst.name.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect();
        d.push_str(&format!("x{name} {} {}\n", nodes.join(" "), inst.cell));
    }
    for (s, v) in sides {
        d.push_str(&format!("v_{} {} 0 {}\n", node(s), node(s), f(if *v { VDD } else { 0.0 })));
    }
    let vin = node(&path.input);
    d.push_str(&format!("vin {vin} 0 pwl(0 0 {} 0 {} {} {} {} {} 0)\n", f(t1), f(t1 + ramp), f(VDD), f(t2), f(VDD), f(t2 + ramp)));
    for (k, o) in nl.outputs.iter().enumerate() {
        d.push_str(&format!("cload{k} {} 0 {}\n", node(canon(&cm, o)), f(sdc.load_pf * 1e-12)));
    }
    let vout = node(canon(&cm, &path.output));
    let half = f(VDD / 2.0);
    // The output's edges follow the arcs the side values select (a positive
    // xnor2_1 arc keeps the edge).
    let out_rise = sp.output_edge(Edge::Rise).name();
    let out_fall = sp.output_edge(Edge::Fall).name();
    // One thread, as every cell deck (decks/cell.sp): ngspice's default
    // took two threads here (34.5 CPU-s in 18.7 s wall, 2026-12-19), which
    // a 2-core CI shares with the other worker.
    d.push_str("\n.control\nset noaskquit\nset num_threads=1\n");
    d.push_str(&format!("tran 1p {} 0 2p\n", f(tstop)));
    d.push_str(&format!("meas tran drise trig v({vin}) val={half} rise=1 targ v({vout}) val={half} {out_rise}=1\n"));
    d.push_str(&format!("meas tran dfall trig v({vin}) val={half} fall=1 targ v({vout}) val={half} td={} {out_fall}=1\n", f(t2)));
    d.push_str(&format!("meas tran v0 find v({vout}) at={}\n", f(t1)));
    d.push_str(&format!("meas tran v1 find v({vout}) at={}\n", f(t2)));
    d.push_str(&format!("meas tran v2 find v({vout}) at={}\n", f(t2 + 0.95 * w)));
    d.push_str("echo IRS path.rise $&drise\necho IRS path.fall $&dfall\n");
    d.push_str("echo IRS path.v0 $&v0\necho IRS path.v1 $&v1\necho IRS path.v2 $&v2\n");
    d.push_str(".endc\n.end\n");
    Ok(d)
}

/// The output settled at the rail the logic says before each input edge and
/// at the end (within 10 % of VDD).
pub fn check_settled(sp: &SensitizedPath, recs: &Records) -> Result<(), String> {
    let path = &sp.path;
    let start_high = sp.output_edge(Edge::Rise) == Edge::Fall;
    for (name, high) in [("path.v0", start_high), ("path.v1", !start_high), ("path.v2", start_high)] {
        let v = recs.get(name).copied().ok_or_else(|| format!("record {name} missing"))?;
        let ok = if high { v > 0.9 * VDD } else { v < 0.1 * VDD };
        if !ok {
            return Err(format!(
                "output {} did not settle {} ({name} = {v} V): the path is not sensitized as computed or the window is short",
                path.output,
                if high { "high" } else { "low" }
            ));
        }
    }
    Ok(())
}

/// One edge of the comparison: the path input's edge, both delays (s).
#[derive(Clone, Debug, PartialEq)]
pub struct EdgeCheck {
    pub edge: Edge,
    pub sta_s: f64,
    pub spice_s: f64,
    /// |sta - spice| / spice
    pub rel_error: f64,
    pub pass: bool,
}

/// Compare one edge against PATH_LIMIT. A spice delay that is not a positive
/// finite number, or an STA delay that is not finite, is an error.
pub fn compare_edge(edge: Edge, sta_s: f64, spice_s: f64) -> Result<EdgeCheck, String> {
    if !(spice_s.is_finite() && spice_s > 0.0) {
        return Err(format!("spice delay for the input {} is not a positive number: {spice_s}", edge.name()));
    }
    if !sta_s.is_finite() {
        return Err(format!("STA delay for the input {} is not a number: {sta_s}", edge.name()));
    }
    let rel_error = (sta_s - spice_s).abs() / spice_s;
    Ok(EdgeCheck { edge, sta_s, spice_s, rel_error, pass: rel_error <= PATH_LIMIT })
}

/// The timed-path result: both edges, the path and the side inputs.
#[derive(Clone, Debug, PartialEq)]
pub struct PathCheck {
    pub design: String,
    /// The cells the path was asked to cross (TIMED_PATHS).
    pub through: Vec<String>,
    pub path: SensitizedPath,
    pub rise: EdgeCheck,
    pub fall: EdgeCheck,
    /// Both edges within PATH_LIMIT.
    pub pass: bool,
}

impl PathCheck {
    pub fn new(design: &str, through: &[&str], path: SensitizedPath, rise: EdgeCheck, fall: EdgeCheck) -> PathCheck {
        let pass = rise.pass && fall.pass;
        PathCheck { design: design.to_string(), through: through.iter().map(|s| s.to_string()).collect(), path, rise, fall, pass }
    }

    /// Worst relative error over the two edges.
    pub fn worst_error(&self) -> f64 {
        self.rise.rel_error.max(self.fall.rel_error)
    }

    pub fn summary(&self) -> String {
        let e = |c: &EdgeCheck| {
            format!(
                "{} input: sta {:.2} ps, spice {:.2} ps, error {:.2} % ({})",
                c.edge.name(),
                c.sta_s * 1e12,
                c.spice_s * 1e12,
                100.0 * c.rel_error,
                if c.pass { "pass" } else { "FAIL" }
            )
        };
        let sides: Vec<String> = self.path.sides.iter().map(|(p, v)| format!("{p}={}", u8::from(*v))).collect();
        format!(
            "timed path of {} crossing {} ({} -> {} through {}; arcs {}; side inputs held at {}): {}; {}; limit {:.0} % (the specification's timed-path limit): {}",
            self.design,
            self.through.join(" and "),
            self.path.path.input,
            self.path.path.output,
            self.path.path.instances().join(" "),
            self.path.arc_names().join(", "),
            if sides.is_empty() { "none".to_string() } else { sides.join(" ") },
            e(&self.rise),
            e(&self.fall),
            100.0 * PATH_LIMIT,
            if self.pass { "PASS" } else { "FAIL" }
        )
    }
}

/// Every timed path of the gate (TIMED_PATHS, in order); the gate passes
/// only if each of them does.
#[derive(Clone, Debug, PartialEq)]
pub struct TimedPaths {
    pub paths: Vec<PathCheck>,
    /// Every path passes (and there is at least one).
    pub pass: bool,
}

impl TimedPaths {
    pub fn new(paths: Vec<PathCheck>) -> TimedPaths {
        let pass = !paths.is_empty() && paths.iter().all(|p| p.pass);
        TimedPaths { paths, pass }
    }

    /// Worst relative error over every edge of every path; None with no path.
    pub fn worst_error(&self) -> Option<f64> {
        self.paths.iter().map(|p| p.worst_error()).reduce(f64::max)
    }

    /// One line per path, then the verdict with the failing paths named.
    pub fn summary(&self) -> String {
        let mut s: Vec<String> = self.paths.iter().map(|p| p.summary()).collect();
        let failing: Vec<String> = self.paths.iter().filter(|p| !p.pass).map(|p| format!("{} -> {}", p.path.path.input, p.path.path.output)).collect();
        s.push(match (self.pass, self.paths.is_empty()) {
            (_, true) => "no timed path: FAIL".to_string(),
            (true, false) => format!("{} timed paths, each within the limit: PASS", self.paths.len()),
            (false, false) => format!("{} of {} timed paths past the limit ({}): FAIL", failing.len(), self.paths.len(), failing.join(", ")),
        });
        s.join("\n")
    }
}

/// The STA report must walk exactly our path, entering each cell at its pin
/// and leaving at its output, starting with the requested edge at the path
/// input, with the edge at every pin that the sensitised arcs give (so a
/// report through another arc of a non-unate pin fails on its edges).
pub fn check_report_path(rep: &PathReport, sp: &SensitizedPath, edge: Edge) -> Result<(), String> {
    let path = &sp.path;
    let edges = sp.edges(edge);
    let mut want: Vec<(String, String, Edge)> = vec![(path.input.clone(), "in".to_string(), edges[0])];
    for (k, h) in path.hops.iter().enumerate() {
        let def = cell_def(&h.cell, &h.instance)?;
        want.push((format!("{}/{}", h.instance, h.pin), h.cell.clone(), edges[k]));
        want.push((format!("{}/{}", h.instance, def.output), h.cell.clone(), edges[k + 1]));
    }
    want.push((path.output.clone(), "out".to_string(), edges[path.hops.len()]));
    let got: Vec<(String, String, Edge)> = rep.points.iter().map(|p| (p.pin.clone(), p.cell.clone(), p.edge)).collect();
    let show = |v: &[(String, String, Edge)]| v.iter().map(|(p, c, e)| format!("{} {p} ({c})", if *e == Edge::Rise { "^" } else { "v" })).collect::<Vec<_>>().join(", ");
    if got != want || rep.endpoint != path.output {
        let first = got.iter().zip(&want).position(|(g, w)| g != w).unwrap_or(got.len().min(want.len()));
        return Err(format!(
            "STA timed another path or other edges for the input {} ({} -> {}), first difference at point {}: got [{}], expected [{}]",
            edge.name(),
            rep.startpoint,
            rep.endpoint,
            first + 1,
            show(&got),
            show(&want)
        ));
    }
    Ok(())
}

/// Read the transistor netlist of each cell the mapped netlist uses.
fn read_subckts(root: &Path, nl: &Netlist) -> Result<BTreeMap<String, String>, String> {
    let mut m = BTreeMap::new();
    for inst in &nl.instances {
        if m.contains_key(&inst.cell) {
            continue;
        }
        let def = cell_def(&inst.cell, &inst.name)?;
        let p = def.netlist_path(root);
        let text = std::fs::read_to_string(&p).map_err(|e| format!("cannot read cell netlist {}: {e}", p.display()))?;
        m.insert(inst.cell.clone(), text);
    }
    Ok(m)
}

/// One timed path as OpenSTA times it: the cells it was asked to cross,
/// the path with its side vector and arcs, and the STA delay (s) for the
/// input rising and falling.
#[derive(Clone, Debug, PartialEq)]
pub struct StaPath {
    pub through: Vec<String>,
    pub path: SensitizedPath,
    pub sta_rise: f64,
    pub sta_fall: f64,
}

/// Map `design` (top `top`) onto `lib` with Yosys, then time_paths. Files
/// go under `work`.
pub fn sta_paths(lib: &Path, design: &Path, top: &str, sdc: &Path, work: &Path) -> Result<(std::path::PathBuf, Netlist, Vec<StaPath>), String> {
    let (mapped, nl) = map_design(lib, design, top, &work.join("synth"))?;
    let paths = time_paths(lib, &mapped, &nl, top, sdc, work)?;
    Ok((mapped, nl, paths))
}

/// Time the mapped netlist (file `mapped`, read as `nl`) with OpenSTA
/// (clean), then for each of TIMED_PATHS pick and sensitize the path and
/// time it with OpenSTA under its side vector. Files go under `work`.
pub fn time_paths(lib: &Path, mapped: &Path, nl: &Netlist, top: &str, sdc: &Path, work: &Path) -> Result<Vec<StaPath>, String> {
    sta_times_clean(lib, mapped, top, sdc)?;
    let mut out = Vec::new();
    for (k, must) in TIMED_PATHS.iter().enumerate() {
        let path = longest_path_through(nl, must)?;
        let sp = sensitized_path(nl, &path)?;
        check_crosses(&sp, must)?;
        // The side inputs go to OpenSTA as set_case_analysis, so that it
        // times the arcs the vector selects and not the slowest arc of each
        // pin; a latch's enable held high makes OpenSTA time its D->Q arc
        // inside the path.
        let (rise_rep, fall_rep) = path_arrivals(lib, mapped, top, sdc, &path.input, &path.output, &sp.sides, &work.join(format!("sta-{k}")))?;
        check_report_path(&rise_rep, &sp, Edge::Rise)?;
        check_report_path(&fall_rep, &sp, Edge::Fall)?;
        let sta_rise = rise_rep.delay_from(&path.input)? * 1e-9;
        let sta_fall = fall_rep.delay_from(&path.input)? * 1e-9;
        out.push(StaPath { through: must.iter().map(|s| s.to_string()).collect(), path: sp, sta_rise, sta_fall });
    }
    Ok(out)
}

/// The spice delay (s) of each path for the input rising and falling: the
/// bench of path_deck on the cells' transistor netlists under `root`/cells,
/// the output checked to settle. Files go under `work`.
pub fn spice_paths(kit: &Kit, root: &Path, nl: &Netlist, paths: &[StaPath], sdc: &PathSdc, work: &Path) -> Result<Vec<(f64, f64)>, String> {
    let subckts = read_subckts(root, nl)?;
    let netlists: Vec<crate::deck::Netlist> = subckts.iter().map(|(c, t)| crate::deck::Netlist::parse(t, c)).collect::<Result<_, _>>()?;
    let models = crate::sim::characterise::models_for(kit, CORNER, netlists.iter())?;
    // One thread per path deck (the design has two paths, each one ngspice
    // run of its own folder), their results in path order.
    let decks: Vec<String> = paths.iter().map(|p| path_deck(&models, &subckts, nl, &p.path, sdc)).collect::<Result<_, _>>()?;
    let staged = vec![(crate::deck::models::STAGED_NAME.to_string(), models.text.clone())];
    let results: Vec<Result<(f64, f64), String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = paths
            .iter()
            .zip(&decks)
            .enumerate()
            .map(|(k, (p, deck))| {
                let staged = &staged;
                scope.spawn(move || -> Result<(f64, f64), String> {
                    let sp = &p.path;
                    let label = JobLabel { cell: nl.module.clone(), part: format!("timed path {} -> {}", sp.path.input, sp.path.output), point: "nominal".into() };
                    let recs = run_deck(&label, deck, staged, &work.join(format!("spice-{k}")), &path_records()).map_err(|e| e.to_string())?;
                    check_settled(sp, &recs)?;
                    Ok((recs["path.rise"], recs["path.fall"]))
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("a timed-path ngspice thread panicked".to_string()))).collect()
    });
    results.into_iter().collect()
}

/// Each path's STA delays against its spice delays (one (rise, fall) pair
/// per path, in order); a count that differs is an error.
pub fn judge_paths(design: &str, paths: Vec<StaPath>, spice: &[(f64, f64)]) -> Result<TimedPaths, String> {
    if paths.len() != spice.len() {
        return Err(format!("{} timed paths but {} spice results", paths.len(), spice.len()));
    }
    let mut checks = Vec::new();
    for (p, (sr, sf)) in paths.into_iter().zip(spice) {
        let rise = compare_edge(Edge::Rise, p.sta_rise, *sr)?;
        let fall = compare_edge(Edge::Fall, p.sta_fall, *sf)?;
        let through: Vec<&str> = p.through.iter().map(|s| s.as_str()).collect();
        checks.push(PathCheck::new(design, &through, p.path, rise, fall));
    }
    Ok(TimedPaths::new(checks))
}

/// The whole timed-path check of `design` (top `top`) with Liberty `lib` and
/// constraints `sdc`: sta_paths, spice_paths, judge_paths. Intermediate
/// files go under `work`. An error is a check that could not run; a
/// TimedPaths with pass == false is a measured miss.
pub fn check_timed_path(kit: &Kit, root: &Path, lib: &Path, design: &Path, top: &str, sdc: &Path, work: &Path) -> Result<TimedPaths, String> {
    let sdc_text = std::fs::read_to_string(sdc).map_err(|e| format!("cannot read SDC {}: {e}", sdc.display()))?;
    let sdc_vals = read_path_sdc(&sdc_text, &sdc.display().to_string())?;
    let (_, nl, paths) = sta_paths(lib, design, top, sdc, work)?;
    let spice = spice_paths(kit, root, &nl, &paths, &sdc_vals, work)?;
    judge_paths(top, paths, &spice)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::sta::scratch_dir;
    use crate::check::synth::parse_netlist;
    use std::path::PathBuf;
    use crate::check::sta::tests::lock;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    /// y = !( !(a&b) & c ) ... a 6-cell chain with a side branch:
    /// a -> n1(nand2 a,b) -> i1(inv) -> n2(nand2 i1,c) -> i2 -> n3(nand3 i2,d,e) -> i3 -> y
    /// plus a 2-cell path from d.
    const TINY: &str = "module t(a, b, c, d, e, y);
  input a; input b; input c; input d; input e;
  output y;
  wire w1; wire w2; wire w3; wire w4; wire w5;
  nand2_1 n1 ( .A(a), .B(b), .Y(w1) );
  inv_4 i1 ( .A(w1), .Y(w2) );
  nand2_1 n2 ( .A(c), .B(w2), .Y(w3) );
  inv_4 i2 ( .A(w3), .Y(w4) );
  nand3_1 n3 ( .A(w4), .B(d), .C(e), .Y(w5) );
  inv_4 i3 ( .A(w5), .Y(y) );
endmodule
";

    fn tiny() -> Netlist {
        parse_netlist(TINY, "tiny").unwrap()
    }

    #[test]
    fn picks_the_longest_path_ties_by_input_name() {
        let p = longest_path(&tiny()).unwrap();
        // a and b both reach y through 6 cells: a wins by name.
        assert_eq!(p.input, "a");
        assert_eq!(p.output, "y");
        assert_eq!(p.instances(), vec!["n1", "i1", "n2", "i2", "n3", "i3"]);
        assert_eq!(p.hops[0].pin, "A");
        assert_eq!(p.hops[2].pin, "B");
        assert_eq!(p.hops[4].pin, "A");
        // Swap the names of a and b: b (now "a") still wins, entering at B.
        let swapped = TINY.replace(".A(a), .B(b)", ".A(b), .B(a)");
        let p2 = longest_path(&parse_netlist(&swapped, "t").unwrap()).unwrap();
        assert_eq!((p2.input.as_str(), p2.hops[0].pin.as_str()), ("a", "B"));
    }

    #[test]
    fn longer_path_wins_over_smaller_name() {
        // Give input e a longer path than a: e -> extra inverters -> n3.C
        let t = TINY
            .replace(".C(e)", ".C(w7)")
            .replace("wire w5;", "wire w5; wire w6; wire w7; wire w8; wire w9; wire w10;")
            .replace("endmodule", "inv_4 j1 ( .A(e), .Y(w6) );\n inv_4 j2 ( .A(w6), .Y(w8) );\n inv_4 j3 ( .A(w8), .Y(w9) );\n inv_4 j4 ( .A(w9), .Y(w10) );\n inv_4 j5 ( .A(w10), .Y(w7) );\nendmodule");
        let p = longest_path(&parse_netlist(&t, "t").unwrap()).unwrap();
        assert_eq!(p.input, "e");
        assert_eq!(p.hops.len(), 7);
        assert_eq!(p.instances(), vec!["j1", "j2", "j3", "j4", "j5", "n3", "i3"]);
    }

    /// TINY's 6-cell path from a to y crosses neither o21ai_1 nor xnor2_1;
    /// a second output z is reached from d and e through a shorter path
    /// that crosses both: x1 = xnor2(d, e), o1 = o21ai(x1, c, b), then
    /// three inverters (5 cells).
    fn crossing() -> String {
        TINY.replace("output y;", "output y; output z;")
            .replace("wire w5;", "wire w5; wire x1; wire o1; wire v1; wire v2;")
            .replace(
                "endmodule",
                "  xnor2_1 x1 ( .A(d), .B(e), .Y(x1) );\n  o21ai_1 o1 ( .A1(x1), .A2(c), .B1(b), .Y(o1) );\n  inv_4 v1 ( .A(o1), .Y(v1) );\n  inv_4 v2 ( .A(v1), .Y(v2) );\n  inv_4 v3 ( .A(v2), .Y(z) );\nendmodule",
            )
    }

    #[test]
    fn picks_the_longest_path_that_crosses_the_named_cells() {
        let nl = parse_netlist(&crossing(), "t").unwrap();
        assert_eq!(longest_path(&nl).unwrap().instances(), vec!["n1", "i1", "n2", "i2", "n3", "i3"]);
        // d and e both reach z through 5 cells: d wins by name.
        let p = longest_path_through(&nl, &PATH_MUST_CROSS).unwrap();
        assert_eq!((p.input.as_str(), p.output.as_str()), ("d", "z"));
        assert_eq!(p.instances(), vec!["x1", "o1", "v1", "v2", "v3"]);
        assert_eq!((p.hops[0].pin.as_str(), p.hops[1].pin.as_str()), ("A", "A1"));
        assert_eq!(longest_path_through(&nl, &["xnor2_1"]).unwrap(), p);
        // One cell asked for, used on the long path: that path again.
        assert_eq!(longest_path_through(&nl, &["nand3_1"]).unwrap().instances(), vec!["n1", "i1", "n2", "i2", "n3", "i3"]);
        // An inverter before one pin of x1 makes that crossing path the
        // longer: it wins whichever input name is smaller.
        for (pin, input, other) in [(".B(e)", "e", "d"), (".A(d)", "d", "e")] {
            let t = crossing().replace("wire x1;", "wire x1; wire u1;").replace(pin, ".X(u1)").replace(".X(u1)", &pin.replace(&format!("({input})"), "(u1)")).replace("endmodule", &format!("  inv_4 u1 ( .A({input}), .Y(u1) );\nendmodule"));
            let p = longest_path_through(&parse_netlist(&t, "t").unwrap(), &PATH_MUST_CROSS).unwrap();
            assert_eq!((p.input.as_str(), p.hops.len()), (input, 6), "the 6-cell path from {input}, not the 5-cell one from {other}");
            assert_eq!(p.instances(), vec!["u1", "x1", "o1", "v1", "v2", "v3"]);
        }
    }

    #[test]
    fn the_crossing_path_needs_both_cells_on_one_path_and_five_cells() {
        // No o21ai_1 at all: named, and xnor2_1 is not.
        let t = crossing().replace("o21ai_1 o1 ( .A1(x1), .A2(c), .B1(b), .Y(o1) );", "nand3_1 o1 ( .A(x1), .B(c), .C(b), .Y(o1) );");
        let e = longest_path_through(&parse_netlist(&t, "t").unwrap(), &PATH_MUST_CROSS).unwrap_err();
        assert!(e.contains("uses no o21ai_1") && !e.contains("no xnor2_1"), "{e}");
        // No xnor2_1: named, and o21ai_1 is not.
        let t = crossing().replace("xnor2_1 x1 ( .A(d), .B(e), .Y(x1) );", "nand2_1 x1 ( .A(d), .B(e), .Y(x1) );");
        let e = longest_path_through(&parse_netlist(&t, "t").unwrap(), &PATH_MUST_CROSS).unwrap_err();
        assert!(e.contains("uses no xnor2_1") && !e.contains("no o21ai_1"), "{e}");
        // Both used, on different paths (the xnor2_1 drives a third output).
        let t = crossing().replace(".A1(x1)", ".A1(a)").replace("output z;", "output z; output q;").replace("endmodule", "  inv_4 q1 ( .A(x1), .Y(q) );\nendmodule");
        let e = longest_path_through(&parse_netlist(&t, "t").unwrap(), &PATH_MUST_CROSS).unwrap_err();
        assert!(e.contains("on different paths"), "{e}");
        // Just past the five-cell minimum: four cells fail, naming the cells
        // it must cross; five pass (above).
        let t = crossing().replace("inv_4 v3 ( .A(v2), .Y(z) );", "").replace(".A(v1), .Y(v2)", ".A(v1), .Y(z)");
        let e = longest_path_through(&parse_netlist(&t, "t").unwrap(), &PATH_MUST_CROSS).unwrap_err();
        assert!(e.contains("through o21ai_1 and xnor2_1 has 4 cells") && e.contains("at least 5"), "{e}");
    }

    /// The side value of xnor2_1 picks its arc: B = 1 the positive arc
    /// (the edge is kept), B = 0 the negative one (the edge flips); the
    /// output's edges follow.
    #[test]
    fn xnor2_side_value_decides_the_arc_and_the_edges() {
        let nl = parse_netlist(&crossing(), "t").unwrap();
        let p = longest_path_through(&nl, &PATH_MUST_CROSS).unwrap();
        let sides = |e: bool| -> Vec<(String, bool)> { [("a", false), ("b", true), ("c", false), ("e", e)].iter().map(|(n, v)| (n.to_string(), *v)).collect() };
        let neg = path_arcs(&nl, &p, &sides(false)).unwrap();
        let pos = path_arcs(&nl, &p, &sides(true)).unwrap();
        assert_eq!((neg[0].label(), neg[0].sense), ("A when !B".to_string(), crate::cells::Sense::Negative));
        assert_eq!((pos[0].label(), pos[0].sense), ("A when B".to_string(), crate::cells::Sense::Positive));
        assert_eq!(neg[1].label(), "A1 when !A2&B1");
        let sp = |arcs: Vec<crate::cells::ArcSpec>, e: bool| SensitizedPath { path: p.clone(), sides: sides(e), arcs };
        // 5 cells: four negative arcs and the xnor2_1's.
        assert_eq!(sp(neg, false).edges(Edge::Rise), vec![Edge::Rise, Edge::Fall, Edge::Rise, Edge::Fall, Edge::Rise, Edge::Fall]);
        assert_eq!(sp(pos.clone(), true).edges(Edge::Rise), vec![Edge::Rise, Edge::Rise, Edge::Fall, Edge::Rise, Edge::Fall, Edge::Rise]);
        assert_eq!(sp(pos, true).output_edge(Edge::Fall), Edge::Fall);
        // The first vector in binary order (a, b, c, e): b = 1 for B1, c = 0
        // for A2, e = 0 first: the negative arc.
        let s = sensitized_path(&nl, &p).unwrap();
        assert_eq!(s.sides, sides(false));
        assert_eq!(s.arc_names()[0], "x1 xnor2_1 A when !B (negative_unate)");
        // A side pin that moves with the path input: no arc.
        let t = crossing().replace(".A2(c)", ".A2(d)");
        let nl2 = parse_netlist(&t, "t").unwrap();
        let e = path_arcs(&nl2, &p, &sides(false)).unwrap_err();
        assert!(e.contains("side pin A2 is not steady"), "{e}");
        // A side value under which the pin has no arc: o21ai_1 A1 with B1 = 0.
        let mut b0 = sides(false);
        b0[1].1 = false;
        let e = path_arcs(&nl, &p, &b0).unwrap_err();
        assert!(e.contains("A1 when !A2&!B1 is no sensitising arc"), "{e}");
    }

    #[test]
    fn a_path_crossing_too_few_cells_fails_naming_them() {
        let nl = parse_netlist(&crossing(), "t").unwrap();
        let through = sensitized_path(&nl, &longest_path_through(&nl, &PATH_MUST_CROSS).unwrap()).unwrap();
        check_crosses(&through, &PATH_MUST_CROSS).unwrap();
        let long = sensitized_path(&nl, &longest_path(&nl).unwrap()).unwrap();
        let e = check_crosses(&long, &PATH_MUST_CROSS).unwrap_err();
        assert!(e.contains("crosses no arc of o21ai_1, xnor2_1") && e.contains("n3 nand3_1 A when B&C"), "{e}");
        // One of the two missing: only that one is named.
        let mut one = through.clone();
        one.path.hops[0].cell = "nand2_1".into();
        let e = check_crosses(&one, &PATH_MUST_CROSS).unwrap_err();
        assert!(e.contains("crosses no arc of xnor2_1 (") && !e.contains("no arc of o21ai_1"), "{e}");
        let mut other = through.clone();
        other.path.hops[1].cell = "nand3_1".into();
        let e = check_crosses(&other, &PATH_MUST_CROSS).unwrap_err();
        assert!(e.contains("crosses no arc of o21ai_1 (") && !e.contains("xnor2_1 (it"), "{e}");
    }

    /// A latch on a 6-cell path: a -> n1 -> i1 -> l1 (D, enable g) -> i2
    /// -> n2 (side s) -> i3 -> y, and z = nand(s, b) beside it.
    const LATCHED: &str = "module t(a, b, g, s, y, z);
  input a; input b; input g; input s;
  output y; output z;
  wire w1; wire w2; wire q; wire w3; wire w4;
  nand2_1 n1 ( .A(a), .B(b), .Y(w1) );
  inv_4 i1 ( .A(w1), .Y(w2) );
  dlxtp_1 l1 ( .D(w2), .GATE(g), .Q(q) );
  inv_4 i2 ( .A(q), .Y(w3) );
  nand2_1 n2 ( .A(w3), .B(s), .Y(w4) );
  inv_4 i3 ( .A(w4), .Y(y) );
  nand2_1 n3 ( .A(s), .B(b), .Y(z) );
endmodule
";

    /// A path crosses the latch only when asked to, and then from its data
    /// pin: without the latch asked for, the longest path is z's or y's
    /// from s (2 cells, too short); with it, a's 6-cell path through D. An
    /// enable reached through three inverters (a 7-cell path from g through
    /// GATE) is still not taken: GATE starts a clock arc.
    #[test]
    fn a_path_crosses_the_latch_from_its_data_pin_only_when_asked() {
        let nl = parse_netlist(LATCHED, "t").unwrap();
        let e = longest_path(&nl).unwrap_err();
        assert!(e.contains("has 2 cells"), "{e}");
        let p = longest_path_through(&nl, &LATCH_PATH_MUST_CROSS).unwrap();
        assert_eq!((p.input.as_str(), p.output.as_str()), ("a", "y"));
        assert_eq!(p.instances(), vec!["n1", "i1", "l1", "i2", "n2", "i3"]);
        assert_eq!(p.hops[2].pin, "D");
        let t = LATCHED
            .replace(".GATE(g)", ".GATE(e3)")
            .replace("wire w4;", "wire w4; wire e1; wire e2; wire e3;")
            .replace("endmodule", "  inv_4 j1 ( .A(g), .Y(e1) );\n  inv_4 j2 ( .A(e1), .Y(e2) );\n  inv_4 j3 ( .A(e2), .Y(e3) );\nendmodule");
        let nl2 = parse_netlist(&t, "t").unwrap();
        let p2 = longest_path_through(&nl2, &LATCH_PATH_MUST_CROSS).unwrap();
        assert_eq!(p2.instances(), vec!["n1", "i1", "l1", "i2", "n2", "i3"]);
        // No latch in the netlist: the error names the cell.
        let e = longest_path_through(&tiny(), &LATCH_PATH_MUST_CROSS).unwrap_err();
        assert!(e.contains("uses no dlxtp_1"), "{e}");
    }

    /// An open latch passes its data; a closed one holds a value the vector
    /// does not decide, so its output and what reads it have none.
    #[test]
    fn evaluates_a_latch_open_and_closed() {
        let nl = parse_netlist(LATCHED, "t").unwrap();
        let v = |a, g| -> BTreeMap<String, bool> { [("a", a), ("b", true), ("g", g), ("s", true)].iter().map(|(k, x)| (k.to_string(), *x)).collect() };
        for a in [false, true] {
            let open = evaluate(&nl, &v(a, true)).unwrap();
            assert_eq!((open["w2"], open["q"], open["y"]), (a, a, !a), "a = {a}");
            let closed = evaluate(&nl, &v(a, false)).unwrap();
            for net in ["q", "w3", "w4", "y"] {
                assert!(!closed.contains_key(net), "{net} has no value behind a closed latch: {closed:?}");
            }
            assert_eq!((closed["w2"], closed["z"]), (a, false));
        }
    }

    /// The path through the latch is sensitized only with the enable high:
    /// the first vector in binary order (b, g, s) with b = 1 and s = 1 has
    /// g = 0 and is passed over. The latch takes its D->Q arc (positive:
    /// the edge is kept); with the enable low the latch has no arc.
    #[test]
    fn the_latch_path_needs_the_enable_high() {
        let nl = parse_netlist(LATCHED, "t").unwrap();
        let p = longest_path_through(&nl, &LATCH_PATH_MUST_CROSS).unwrap();
        let sp = sensitized_path(&nl, &p).unwrap();
        let want: Vec<(String, bool)> = [("b", true), ("g", true), ("s", true)].iter().map(|(n, v)| (n.to_string(), *v)).collect();
        assert_eq!(sp.sides, want);
        assert_eq!(sp.arc_names()[2], "l1 dlxtp_1 D (positive_unate)");
        assert_eq!(sp.arcs[2].kind, crate::cells::ArcKind::Transparent);
        assert_eq!(sp.edges(Edge::Rise), vec![Edge::Rise, Edge::Fall, Edge::Rise, Edge::Rise, Edge::Fall, Edge::Rise, Edge::Fall]);
        check_crosses(&sp, &LATCH_PATH_MUST_CROSS).unwrap();
        let mut closed = want.clone();
        closed[1].1 = false;
        let e = path_arcs(&nl, &p, &closed).unwrap_err();
        assert!(e.contains("D when !GATE is no sensitising arc"), "{e}");
        // The enable tied low: no vector sensitizes the path.
        let tied = parse_netlist(&LATCHED.replace(".GATE(g)", ".GATE(1'h0)"), "t").unwrap();
        assert!(sensitize(&tied, &p).unwrap_err().contains("no side-input vector"));
        // The bench: the latch's netlist and its instance, the enable held
        // at VDD by its side source.
        let subckts = read_subckts(&root(), &nl).unwrap();
        let models = crate::deck::Models { text: "* none\n".into(), digest: "d1g".into(), note: "test models".into() };
        let d = path_deck(&models, &subckts, &nl, &sp, &PathSdc { input_transition_ns: 0.05, load_pf: 0.01 }).unwrap();
        assert!(d.contains(".subckt dlxtp_1 D GATE VGND VNB VPB VPWR Q"), "{d}");
        assert!(d.contains("xl1 n_w2 n_g 0 0 vdd vdd n_q dlxtp_1\n"), "{d}");
        assert!(d.contains("v_n_g n_g 0 1.800000e0"), "{d}");
    }

    fn check_at(through: &[&str], rise_err: f64, fall_err: f64) -> PathCheck {
        let mut sp = dummy_path();
        sp.path.input = through.join("_");
        PathCheck::new("d", through, sp, compare_edge(Edge::Rise, 1e-10 * (1.0 + rise_err), 1e-10).unwrap(), compare_edge(Edge::Fall, 1e-10 * (1.0 + fall_err), 1e-10).unwrap())
    }

    /// The gate passes only if every timed path does: one path just past
    /// the limit among passing ones fails it in either order and is the
    /// one named; no path at all fails.
    #[test]
    fn one_failing_path_among_several_fails_the_gate_in_either_order() {
        let comb = check_at(&PATH_MUST_CROSS, 0.05, -0.03);
        let latch_ok = check_at(&LATCH_PATH_MUST_CROSS, 0.0999, -0.0999);
        let latch_high = check_at(&LATCH_PATH_MUST_CROSS, 0.1001, 0.0);
        let latch_low = check_at(&LATCH_PATH_MUST_CROSS, 0.0, -0.1001);
        assert!(TimedPaths::new(vec![comb.clone(), latch_ok.clone()]).pass);
        assert!(TimedPaths::new(vec![latch_ok.clone(), comb.clone()]).pass);
        for bad in [&latch_high, &latch_low] {
            for order in [vec![comb.clone(), bad.clone()], vec![bad.clone(), comb.clone()]] {
                let t = TimedPaths::new(order);
                assert!(!t.pass);
                let s = t.summary();
                assert!(s.ends_with("1 of 2 timed paths past the limit (dlxtp_1 -> y): FAIL"), "{s}");
                assert_eq!(s.lines().filter(|l| l.ends_with(": FAIL")).count(), 2, "the failing path's line and the verdict: {s}");
            }
        }
        let s = TimedPaths::new(vec![comb.clone(), latch_ok]).summary();
        assert!(s.ends_with("2 timed paths, each within the limit: PASS") && s.contains("crossing o21ai_1 and xnor2_1") && s.contains("crossing dlxtp_1"), "{s}");
        let none = TimedPaths::new(vec![]);
        assert!(!none.pass && none.summary().contains("no timed path: FAIL") && none.worst_error().is_none());
    }

    /// The judge needs one spice pair per timed path, each a positive
    /// number: a missing or garbled spice result is an error, not a pass.
    #[test]
    fn judging_needs_a_spice_result_per_path() {
        let sp = |through: &[&str]| StaPath { through: through.iter().map(|s| s.to_string()).collect(), path: dummy_path(), sta_rise: 1.05e-10, sta_fall: 0.97e-10 };
        let two = vec![sp(&PATH_MUST_CROSS), sp(&LATCH_PATH_MUST_CROSS)];
        let t = judge_paths("d", two.clone(), &[(1e-10, 1e-10), (1e-10, 1e-10)]).unwrap();
        assert!(t.pass && t.paths.len() == 2 && t.paths[1].through == vec!["dlxtp_1".to_string()]);
        assert!(judge_paths("d", two.clone(), &[(1e-10, 1e-10)]).unwrap_err().contains("2 timed paths but 1 spice results"));
        assert!(judge_paths("d", two.clone(), &[]).is_err());
        assert!(judge_paths("d", two.clone(), &[(1e-10, 1e-10), (f64::NAN, 1e-10)]).is_err());
        assert!(judge_paths("d", two, &[(1e-10, 1e-10), (1e-10, 0.0)]).is_err());
    }

    #[test]
    fn worst_error_over_paths_is_the_largest_in_both_orders() {
        let a = check_at(&PATH_MUST_CROSS, 0.02, -0.04);
        let b = check_at(&LATCH_PATH_MUST_CROSS, -0.07, 0.01);
        for v in [vec![a.clone(), b.clone()], vec![b, a]] {
            assert!((TimedPaths::new(v).worst_error().unwrap() - 0.07).abs() < 1e-9);
        }
    }

    #[test]
    fn short_design_has_no_timed_path() {
        let nl = parse_netlist(crate::check::synth::tests::MAPPED, "m").unwrap();
        assert!(longest_path(&nl).unwrap_err().contains("at least 5"));
    }

    #[test]
    fn loops_and_foreign_cells_are_errors() {
        let looped = TINY.replace(".A(a), .B(b), .Y(w1)", ".A(a), .B(w5), .Y(w1)");
        assert!(longest_path(&parse_netlist(&looped, "t").unwrap()).unwrap_err().contains("loop"));
        let foreign = TINY.replace("inv_4 i1", "buf_1 i1");
        assert!(longest_path(&parse_netlist(&foreign, "t").unwrap()).unwrap_err().contains("buf_1"));
    }

    #[test]
    fn evaluates_the_tiny_netlist() {
        let nl = tiny();
        let v = |a, b, c, d, e| -> BTreeMap<String, bool> {
            [("a", a), ("b", b), ("c", c), ("d", d), ("e", e)].iter().map(|(k, x)| (k.to_string(), *x)).collect()
        };
        // y = n3(w4,d,e) inverted = w4 & d & e; w4 = !w3 = c & w2 = c & (a & b)
        for k in 0..32u32 {
            let bits: Vec<bool> = (0..5).map(|j| (k >> (4 - j)) & 1 == 1).collect();
            let r = evaluate(&nl, &v(bits[0], bits[1], bits[2], bits[3], bits[4])).unwrap();
            assert_eq!(r["y"], bits.iter().all(|b| *b), "vector {bits:?}");
        }
        let mut partial = v(true, true, true, true, true);
        partial.remove("e");
        assert!(evaluate(&nl, &partial).is_err());
    }

    #[test]
    fn sensitizes_the_tiny_path() {
        let nl = tiny();
        let p = longest_path(&nl).unwrap();
        let s = sensitize(&nl, &p).unwrap();
        let want: Vec<(String, bool)> = ["b", "c", "d", "e"].iter().map(|n| (n.to_string(), true)).collect();
        assert_eq!(s, want);
    }

    /// A path naming an instance the netlist lacks is an error from both
    /// sensitize and path_arcs, not a pass and not a panic.
    #[test]
    fn a_path_instance_not_in_the_netlist_is_an_error() {
        let nl = tiny();
        let mut p = longest_path(&nl).unwrap();
        let sides = sensitize(&nl, &p).unwrap();
        path_arcs(&nl, &p, &sides).unwrap();
        let last = p.hops.len() - 1;
        p.hops[last].instance = "nope".into();
        assert!(sensitize(&nl, &p).unwrap_err().contains("path instance nope is not in the netlist"));
        assert!(path_arcs(&nl, &p, &sides).unwrap_err().contains("path instance nope is not in the netlist"));
    }

    #[test]
    fn first_sensitizing_vector_in_binary_order() {
        // y = OR-like: a path through nand gates where the side input of the
        // first gate must be 0 for an OR term: a -> i0 -> nand2(i0, !b) ...
        let t = "module t(a, b, y);
  input a; input b; output y;
  wire w0; wire w1; wire w2; wire w3; wire w4;
  inv_4 i0 ( .A(a), .Y(w0) );
  inv_4 ib ( .A(b), .Y(w1) );
  nand2_1 n0 ( .A(w0), .B(w1), .Y(w2) );
  inv_4 i1 ( .A(w2), .Y(w3) );
  inv_4 i2 ( .A(w3), .Y(w4) );
  inv_4 i3 ( .A(w4), .Y(y) );
endmodule
";
        let nl = parse_netlist(t, "t").unwrap();
        let p = longest_path(&nl).unwrap();
        assert_eq!(p.input, "a");
        // n0 needs w1 = 1, i.e. b = 0.
        assert_eq!(sensitize(&nl, &p).unwrap(), vec![("b".to_string(), false)]);
    }

    #[test]
    fn unsensitizable_path_is_an_error() {
        // y depends on a through two branches that cancel: n0(a, !a) is always 1.
        let t = "module t(a, y);
  input a; output y;
  wire w0; wire w1; wire w2; wire w3; wire w4;
  inv_4 i0 ( .A(a), .Y(w0) );
  nand2_1 n0 ( .A(w0), .B(a), .Y(w1) );
  inv_4 i1 ( .A(w1), .Y(w2) );
  inv_4 i2 ( .A(w2), .Y(w3) );
  inv_4 i3 ( .A(w3), .Y(w4) );
  inv_4 i4 ( .A(w4), .Y(y) );
endmodule
";
        let nl = parse_netlist(t, "t").unwrap();
        let p = longest_path(&nl).unwrap();
        assert!(sensitize(&nl, &p).unwrap_err().contains("no side-input vector"));
    }

    #[test]
    fn reads_sdc_values() {
        let s = read_path_sdc(
            "# c\ncreate_clock -name v -period 10\nset_input_transition 0.05 [all_inputs]\nset_load -pin_load 0.01 [all_outputs]\n",
            "t",
        )
        .unwrap();
        assert_eq!(s, PathSdc { input_transition_ns: 0.05, load_pf: 0.01 });
        assert!(read_path_sdc("set_load 0.01 [all_outputs]\n", "t").unwrap_err().contains("set_input_transition"));
        assert!(read_path_sdc("set_input_transition 0.05 [all_inputs]\n", "t").unwrap_err().contains("set_load"));
        assert!(read_path_sdc("set_input_transition x [all_inputs]\nset_load 0.01 [all_outputs]\n", "t").is_err());
        assert!(read_path_sdc("set_input_transition 0.05 a\nset_input_transition 0.1 b\nset_load 0.01 y\n", "t").is_err());
        assert!(read_path_sdc("", "t").is_err());
    }

    #[test]
    fn chain_sdc_values_are_inside_the_table_grid() {
        let s = chain_sdc(&root()).unwrap();
        assert_eq!(s, PathSdc { input_transition_ns: 0.05, load_pf: 0.01 });
        // sky130_fd_sc_hd tt tables: index_1 0.01 .. 1.5 ns, index_2 0.0005 .. 0.563 pF
        assert!(s.input_transition_ns > 0.01 && s.input_transition_ns < 1.5);
        assert!(s.load_pf > 0.0005 && s.load_pf < 0.563);
        assert!(chain_sdc(Path::new("/nonexistent")).is_err());
    }

    fn ec(sta: f64, spice: f64) -> EdgeCheck {
        compare_edge(Edge::Rise, sta, spice).unwrap()
    }

    #[test]
    fn ten_percent_limit_on_each_side() {
        let spice = 400e-12;
        assert!(ec(spice * 1.0999, spice).pass);
        assert!(!ec(spice * 1.1001, spice).pass);
        assert!(ec(spice * 0.9001, spice).pass);
        assert!(!ec(spice * 0.8999, spice).pass);
        assert!((ec(440e-12, 400e-12).rel_error - 0.1).abs() < 1e-12);
        assert!(compare_edge(Edge::Fall, 1e-10, 0.0).is_err());
        assert!(compare_edge(Edge::Fall, 1e-10, -1e-10).is_err());
        assert!(compare_edge(Edge::Fall, f64::NAN, 1e-10).is_err());
        assert!(compare_edge(Edge::Fall, 1e-10, f64::NAN).is_err());
    }

    fn dummy_path() -> SensitizedPath {
        SensitizedPath { path: TimedPath { input: "a".into(), output: "y".into(), hops: vec![] }, sides: vec![], arcs: vec![] }
    }

    #[test]
    fn one_failing_edge_fails_the_path_either_way() {
        let good = |e| compare_edge(e, 1.05e-10, 1e-10).unwrap();
        let high = |e| compare_edge(e, 1.2e-10, 1e-10).unwrap();
        let low = |e| compare_edge(e, 0.8e-10, 1e-10).unwrap();
        assert!(PathCheck::new("d", &["x"], dummy_path(), good(Edge::Rise), good(Edge::Fall)).pass);
        assert!(!PathCheck::new("d", &["x"], dummy_path(), high(Edge::Rise), good(Edge::Fall)).pass);
        assert!(!PathCheck::new("d", &["x"], dummy_path(), good(Edge::Rise), low(Edge::Fall)).pass);
        assert!(!PathCheck::new("d", &["x"], dummy_path(), low(Edge::Rise), good(Edge::Fall)).pass);
        assert!(!PathCheck::new("d", &["x"], dummy_path(), good(Edge::Rise), high(Edge::Fall)).pass);
    }

    #[test]
    fn worst_error_is_the_larger_edge_in_both_orders() {
        let a = compare_edge(Edge::Rise, 1.02e-10, 1e-10).unwrap();
        let b = compare_edge(Edge::Fall, 1.07e-10, 1e-10).unwrap();
        let p1 = PathCheck::new("d", &["x"], dummy_path(), a.clone(), b.clone());
        let p2 = PathCheck::new("d", &["x"], dummy_path(), b, a);
        assert!((p1.worst_error() - 0.07).abs() < 1e-9);
        assert!((p2.worst_error() - 0.07).abs() < 1e-9);
    }

    #[test]
    fn settle_check_follows_the_output_edge() {
        let nl = tiny();
        let mut p = sensitized_path(&nl, &longest_path(&nl).unwrap()).unwrap(); // 6 negative arcs: output follows input
        let recs = |v0: f64, v1: f64, v2: f64| -> Records {
            [("path.v0", v0), ("path.v1", v1), ("path.v2", v2)].iter().map(|(k, v)| (k.to_string(), *v)).collect()
        };
        check_settled(&p, &recs(0.0, 1.8, 0.0)).unwrap();
        assert!(check_settled(&p, &recs(1.8, 0.0, 1.8)).is_err());
        assert!(check_settled(&p, &recs(0.0, 1.5, 0.0)).is_err());
        p.arcs.pop(); // odd count of negative arcs: output inverts
        check_settled(&p, &recs(1.8, 0.0, 1.8)).unwrap();
        assert!(check_settled(&p, &recs(0.0, 1.8, 0.0)).is_err());
        // A positive arc in place of a negative one flips it back.
        p.arcs[0] = crate::cells::find("xnor2_1").unwrap().arc("A when B").unwrap();
        check_settled(&p, &recs(0.0, 1.8, 0.0)).unwrap();
        assert!(check_settled(&p, &recs(1.8, 0.0, 1.8)).is_err());
    }

    #[test]
    fn report_path_must_match_ours() {
        let rep = crate::check::sta::parse_path_report(crate::check::sta::tests::REPORT).unwrap();
        let hop = |i: &str, pin: &str, c: &str| Hop {
            instance: i.into(),
            pin: pin.into(),
            cell: c.into(),
            from_net: String::new(),
            to_net: String::new(),
        };
        let nand3 = crate::cells::find("nand3_1").unwrap();
        let p = SensitizedPath {
            path: TimedPath { input: "a".into(), output: "y".into(), hops: vec![hop("_19_", "A", "inv_4"), hop("_21_", "B", "nand3_1")] },
            sides: vec![],
            arcs: vec![crate::cells::find("inv_4").unwrap().arcs()[0].clone(), nand3.arc("B when A&C").unwrap()],
        };
        check_report_path(&rep, &p, Edge::Rise).unwrap();
        assert!(check_report_path(&rep, &p, Edge::Fall).is_err());
        let mut other = p.clone();
        other.path.hops[1].pin = "A".into();
        assert!(check_report_path(&rep, &other, Edge::Rise).is_err());
        let mut short = p.clone();
        short.path.hops.pop();
        short.arcs.pop();
        assert!(check_report_path(&rep, &short, Edge::Rise).is_err());
        // Same pins, but our arcs say the second cell keeps the edge (a
        // positive arc): the report's rising output is then the wrong edge.
        let mut positive = p.clone();
        positive.path.hops[1].cell = "xnor2_1".into();
        positive.arcs[1] = crate::cells::find("xnor2_1").unwrap().arc("B when A").unwrap();
        let rep_x = crate::check::sta::parse_path_report(&crate::check::sta::tests::REPORT.replace("(nand3_1)", "(xnor2_1)")).unwrap();
        let e = check_report_path(&rep_x, &positive, Edge::Rise).unwrap_err();
        assert!(e.contains("point 5") && e.contains("v _21_/Y (xnor2_1)"), "{e}");
        // With the negative arc of the same pin the report agrees.
        positive.arcs[1] = crate::cells::find("xnor2_1").unwrap().arc("B when !A").unwrap();
        check_report_path(&rep_x, &positive, Edge::Rise).unwrap();
    }

    #[test]
    fn deck_holds_the_bench() {
        let nl = tiny();
        let p = longest_path(&nl).unwrap();
        let sp = sensitized_path(&nl, &p).unwrap();
        let subckts = read_subckts(&root(), &nl).unwrap();
        let sdc = PathSdc { input_transition_ns: 0.05, load_pf: 0.01 };
        let models = crate::deck::Models { text: "* none\n".into(), digest: "d1g".into(), note: "test models".into() };
        let d = path_deck(&models, &subckts, &nl, &sp, &sdc).unwrap();
        assert!(d.contains("* models sha256 d1g\n.include \"models.spice\"\n"), "{d}");
        assert!(d.contains(".option temp=25 tnom=25"));
        assert!(d.contains(".subckt inv_4 ") && d.contains(".subckt nand2_1 ") && d.contains(".subckt nand3_1 "));
        assert!(d.contains("xn3 n_w4 n_d n_e 0 0 vdd vdd n_w5 nand3_1\n"), "{d}");
        assert!(d.contains("v_n_b n_b 0 1.800000e0"));
        // The input's PWL, read back: low until 1 ns, a linear ramp to VDD;
        // by linear interpolation its 20 % and 80 % crossings lie the SDC's
        // 0.05 ns apart, and the falling edge mirrors it.
        let pwl: Vec<f64> = d
            .lines()
            .find_map(|l| l.strip_prefix("vin n_a 0 pwl("))
            .expect("a PWL source on the path input")
            .trim_end_matches(')')
            .split_whitespace()
            .map(|t| t.parse().unwrap())
            .collect();
        let pts: Vec<(f64, f64)> = pwl.chunks(2).map(|c| (c[0], c[1])).collect();
        assert_eq!(pts.len(), 5, "{pts:?}");
        let crossing = |a: (f64, f64), b: (f64, f64), v: f64| a.0 + (v - a.1) / (b.1 - a.1) * (b.0 - a.0);
        assert_eq!((pts[1].0, pts[1].1, pts[2].1), (1e-9, 0.0, 1.8));
        let rise = crossing(pts[1], pts[2], 0.8 * 1.8) - crossing(pts[1], pts[2], 0.2 * 1.8);
        let fall = crossing(pts[3], pts[4], 0.2 * 1.8) - crossing(pts[3], pts[4], 0.8 * 1.8);
        assert!((rise - 0.05e-9).abs() < 1e-14 && (fall - 0.05e-9).abs() < 1e-14, "20-80 % times {rise:e}, {fall:e}");
        assert!(d.contains("cload0 n_y 0 1.000000e-14"));
        assert!(d.contains("targ v(n_y) val=9.000000e-1 rise=1"));
        for r in path_records() {
            assert!(d.contains(&format!("echo IRS {r} ")), "{r}");
        }
    }

    /// The scalar delay (s) the path's STA report sums for the input
    /// `edge`: each hop's scalar arc in the edge it drives, the cells of
    /// each name scaled by `f`.
    fn scalar_sum(sp: &SensitizedPath, edge: Edge, f: &dyn Fn(&str) -> f64) -> Vec<f64> {
        let edges = sp.edges(edge);
        sp.path
            .hops
            .iter()
            .zip(&sp.arcs)
            .enumerate()
            .map(|(k, (h, a))| {
                let rise = crate::check::sta::tests::scalar_arc_rise(crate::cells::find(&h.cell).unwrap(), a, f(&h.cell));
                1e-9 * if edges[k + 1] == Edge::Rise { rise } else { rise * 0.8 }
            })
            .collect()
    }

    /// The whole flow with a scalar library, then twice more with every
    /// delay of that library scaled so that the STA delay of one edge sits a
    /// chosen distance from the spice delay of the first run: 8 % above it
    /// for the rising input (inside the 10 % limit) and 12 % below it for the
    /// falling input (past it). The verdicts and errors are judged against
    /// those set distances, not recomputed from the check's own fields.
    /// Then twice with only the latch's delays scaled, so that the path
    /// through the latch sits just past the limit, once above and once
    /// below, while the combinational path is timed as in the first run:
    /// the gate fails on that one path and names it. The first run is the
    /// whole check; the scaled runs time the first run's mapped netlist with
    /// OpenSTA (abc may map a scaled library otherwise) and are judged
    /// against the first run's spice delays: the bench reads no Liberty.
    #[test]
    fn whole_flow_runs_with_a_scalar_library() {
        let _g = lock();
        let d = scratch_dir("t-path").unwrap();
        let kit = Kit::locate(crate::deck::kit::DEFAULT_KIT).unwrap();
        let lib1 = d.join("scalar-1.lib");
        std::fs::write(&lib1, crate::check::sta::tests::scalar_lib()).unwrap();
        let all = check_timed_path(&kit, &root(), &lib1, &root().join(PATH_DESIGN), PATH_TOP, &root().join(PATH_SDC), &d.join("work-1")).unwrap();
        let spice: Vec<(f64, f64)> = all.paths.iter().map(|p| (p.rise.spice_s, p.fall.spice_s)).collect();
        let mapped1 = d.join("work-1").join("synth").join("mapped.v");
        let nl1 = parse_netlist(&std::fs::read_to_string(&mapped1).unwrap(), "run 1").unwrap();
        let run_by = |tag: &str, f: &dyn Fn(&str) -> f64| -> TimedPaths {
            let lib = d.join(format!("scalar-{tag}.lib"));
            std::fs::write(&lib, crate::check::sta::tests::scalar_lib_by_cell(f)).unwrap();
            let paths = time_paths(&lib, &mapped1, &nl1, PATH_TOP, &root().join(PATH_SDC), &d.join(format!("work-{tag}"))).unwrap();
            judge_paths(PATH_TOP, paths, &spice).unwrap()
        };
        let run = |tag: &str, f: f64| run_by(tag, &|_| f);
        assert_eq!(all.paths.len(), 2, "the combinational path and the path through the latch");
        let r = &all.paths[0];
        assert!(r.path.path.hops.len() >= MIN_PATH_CELLS);
        check_crosses(&r.path, &PATH_MUST_CROSS).unwrap();
        assert!(r.path.path.hops.iter().all(|h| h.cell != "dlxtp_1"), "the combinational path crosses no latch: {:?}", r.path.arc_names());
        // STA with scalar tables: the path delay is the sum of the arcs. Each
        // timing group of a pin has its own delay in the scalar library, so
        // the sum holds only if OpenSTA timed the very arcs the side vector
        // selects (set_case_analysis), not the slowest arc of each pin.
        for p in &all.paths {
            for (e, c) in [(Edge::Rise, &p.rise), (Edge::Fall, &p.fall)] {
                let sum: f64 = scalar_sum(&p.path, e, &|_| 1.0).iter().sum();
                assert!((c.sta_s - sum).abs() < 1e-14, "{:?}: {} vs {sum}", p.through, c.sta_s);
            }
            // Spice delays of our cells: positive and in a plausible range.
            for e in [&p.rise, &p.fall] {
                assert!(e.spice_s > 20e-12 && e.spice_s < 2e-9, "{e:?}");
            }
            assert_eq!((p.rise.edge, p.fall.edge), (Edge::Rise, Edge::Fall));
        }
        // The latch path: through the latch's data pin with its enable held
        // high, the latch's D->Q arc in the report.
        let l = &all.paths[1];
        check_crosses(&l.path, &LATCH_PATH_MUST_CROSS).unwrap();
        let k = l.path.path.hops.iter().position(|h| h.cell == "dlxtp_1").unwrap();
        assert_eq!((l.path.path.hops[k].pin.as_str(), l.path.arcs[k].kind), ("D", crate::cells::ArcKind::Transparent));
        assert!(l.path.sides.contains(&("g".to_string(), true)), "{:?}", l.path.sides);
        assert!(k > 0 && k + 1 < l.path.path.hops.len(), "cells before and after the latch: {:?}", l.path.arc_names());
        // Rising input: STA at 1.08 times the spice delay.
        let up = run("up", 1.08 * r.rise.spice_s / r.rise.sta_s);
        // Falling input: STA at 0.88 times the spice delay.
        let down = run("down", 0.88 * r.fall.spice_s / r.fall.sta_s);
        for x in [&up, &down] {
            assert_eq!(x.paths[0].path, r.path, "the scaled library times the same path");
            assert_eq!(x.paths[1].path, l.path, "the scaled library times the same latch path");
        }
        assert!((up.paths[0].rise.rel_error - 0.08).abs() < 1e-5, "{:?}", up.paths[0].rise);
        assert!(up.paths[0].rise.pass, "8 % is inside the 10 % limit: {:?}", up.paths[0].rise);
        assert!((down.paths[0].fall.rel_error - 0.12).abs() < 1e-5, "{:?}", down.paths[0].fall);
        assert!(!down.paths[0].fall.pass && !down.paths[0].pass && !down.pass, "12 % below is past the 10 % limit and fails the path: {:?}", down.paths[0].fall);
        assert!(down.summary().contains("FAIL"), "{}", down.summary());
        // The latch alone scaled: its share of the latch path's STA delay
        // (scalar_sum's term for the latch hop) set so that the path sits
        // 10.2 % above the spice delay for the rising input, then 10.2 %
        // below it for the edge where the latch's share can carry it.
        let latch_factor = |c: &EdgeCheck, target: f64| -> f64 {
            let terms = scalar_sum(&l.path, c.edge, &|_| 1.0);
            let rest: f64 = terms.iter().enumerate().filter(|(j, _)| *j != k).map(|(_, v)| v).sum();
            (target * c.spice_s - rest) / terms[k]
        };
        let above = latch_factor(&l.rise, 1.102);
        let low_edge = if latch_factor(&l.rise, 0.898) > latch_factor(&l.fall, 0.898) { &l.rise } else { &l.fall };
        let below = latch_factor(low_edge, 0.898);
        assert!(above > 0.0 && below > 0.0, "the latch's delay can carry the path past the limit: factors {above}, {below}");
        for (tag, f, edge, want) in [("latch-up", above, Edge::Rise, 0.102), ("latch-down", below, low_edge.edge, 0.102)] {
            let x = run_by(tag, &|c| if c == "dlxtp_1" { f } else { 1.0 });
            assert_eq!(x.paths[0], all.paths[0], "{tag}: the combinational path is timed as before");
            let c = if edge == Edge::Rise { &x.paths[1].rise } else { &x.paths[1].fall };
            assert!((c.rel_error - want).abs() < 1e-5, "{tag}: {c:?}");
            assert!(!c.pass && !x.paths[1].pass && !x.pass, "{tag}: 10.2 % is past the 10 % limit: {c:?}");
            let s = x.summary();
            let last = s.lines().last().unwrap();
            let name = format!("{} -> {}", l.path.path.input, l.path.path.output);
            // The latch path is named among the failing ones; the
            // combinational path only if it failed in the first run too.
            let failing: Vec<String> = x.paths.iter().filter(|p| !p.pass).map(|p| format!("{} -> {}", p.path.path.input, p.path.path.output)).collect();
            assert!(failing.contains(&name) && failing.len() == 1 + usize::from(!all.paths[0].pass), "{tag}: {s}");
            assert!(last.ends_with(&format!("past the limit ({}): FAIL", failing.join(", "))), "{tag}: {s}");
        }
        std::fs::remove_dir_all(d).ok();
    }

    /// The sign-off design on the six-cell scalar library: every cell is
    /// used, the longest path crossing o21ai_1 and xnor2_1 is deep enough
    /// and sensitizable, and OpenSTA with the side inputs held by
    /// set_case_analysis reports exactly its pins and edges. Without case
    /// analysis OpenSTA takes the slowest arc of each pin; the scalar
    /// library makes the positive xnor2_1 arcs the slower ones, so the
    /// negative xnor2_1 arc of this path is replaced and the edge check
    /// fails. Mapped counts: inv_4 x19, mux2i_1 x1, nand2_1 x24, nand3_1 x5,
    /// o21ai_1 x3, xnor2_1 x14 (recorded in tests/cases/signoff.v).
    #[test]
    fn signoff_design_maps_onto_all_six_cells_and_sta_needs_case_analysis() {
        let _g = lock();
        let d = scratch_dir("t-signoff").unwrap();
        let lib = d.join("scalar.lib");
        std::fs::write(&lib, crate::check::sta::tests::scalar_lib()).unwrap();
        let (mapped, nl) = map_design(&lib, &root().join(PATH_DESIGN), PATH_TOP, &d.join("w")).unwrap();
        let counts = crate::check::synth::cell_counts(&nl);
        assert_eq!(crate::check::synth::counts_text(&counts), "dlxtp_1 x1, inv_4 x19, mux2i_1 x1, nand2_1 x24, nand3_1 x5, o21ai_1 x3, xnor2_1 x14");
        let p = longest_path_through(&nl, &PATH_MUST_CROSS).unwrap();
        assert!(p.hops.len() >= MIN_PATH_CELLS);
        let sp = sensitized_path(&nl, &p).unwrap();
        check_crosses(&sp, &PATH_MUST_CROSS).unwrap();
        let k = sp.path.hops.iter().position(|h| h.cell == "xnor2_1").unwrap();
        assert_eq!(sp.arcs[k].sense, crate::cells::Sense::Negative, "{:?}", sp.arc_names());
        let sdc = root().join(PATH_SDC);
        let (rise, fall) = path_arrivals(&lib, &mapped, PATH_TOP, &sdc, &p.input, &p.output, &sp.sides, &d.join("sta-cases")).unwrap();
        check_report_path(&rise, &sp, Edge::Rise).unwrap();
        check_report_path(&fall, &sp, Edge::Fall).unwrap();
        let (rise, fall) = path_arrivals(&lib, &mapped, PATH_TOP, &sdc, &p.input, &p.output, &[], &d.join("sta-none")).unwrap();
        let xnor = format!("{}/{}", sp.path.hops[k].instance, sp.path.hops[k].pin);
        for (rep, edge) in [(rise, Edge::Rise), (fall, Edge::Fall)] {
            let e = check_report_path(&rep, &sp, edge).unwrap_err();
            assert!(e.contains("STA timed another path or other edges") && e.contains(&xnor), "{e}");
        }
        // The path through the latch: with its enable held high OpenSTA
        // walks the latch's D->Q arc inside the path, pin for pin; with the
        // enable held low it finds no path through the closed latch.
        let lp = longest_path_through(&nl, &LATCH_PATH_MUST_CROSS).unwrap();
        let lsp = sensitized_path(&nl, &lp).unwrap();
        assert!(lsp.sides.contains(&("g".to_string(), true)), "{:?}", lsp.sides);
        let (rise, fall) = path_arrivals(&lib, &mapped, PATH_TOP, &sdc, &lp.input, &lp.output, &lsp.sides, &d.join("sta-latch")).unwrap();
        check_report_path(&rise, &lsp, Edge::Rise).unwrap();
        check_report_path(&fall, &lsp, Edge::Fall).unwrap();
        let closed: Vec<(String, bool)> = lsp.sides.iter().map(|(p, v)| (p.clone(), if p == "g" { false } else { *v })).collect();
        let e = path_arrivals(&lib, &mapped, PATH_TOP, &sdc, &lp.input, &lp.output, &closed, &d.join("sta-closed")).unwrap_err();
        assert!(e.contains("no path"), "{e}");
        std::fs::remove_dir_all(d).ok();
    }

    /// A library without one of the cells the paths must cross: the gate's
    /// check stops with an error naming that cell, before any simulation.
    #[test]
    fn a_path_without_o21ai_or_xnor2_fails_naming_it() {
        let _g = lock();
        let d = scratch_dir("t-path-miss").unwrap();
        let kit = Kit::locate(crate::deck::kit::DEFAULT_KIT).unwrap();
        for missing in PATH_MUST_CROSS {
            let defs: Vec<&crate::cells::CellDef> = ["dlxtp_1", "inv_4", "mux2i_1", "nand2_1", "nand3_1", "o21ai_1", "xnor2_1"].iter().filter(|c| **c != missing).map(|c| crate::cells::find(c).unwrap()).collect();
            let lib = d.join(format!("no-{missing}.lib"));
            std::fs::write(&lib, crate::check::sta::tests::scalar_lib_of(&defs, 1.0)).unwrap();
            let e = check_timed_path(&kit, &root(), &lib, &root().join(PATH_DESIGN), PATH_TOP, &root().join(PATH_SDC), &d.join(format!("w-{missing}"))).unwrap_err();
            assert!(e.contains(&format!("uses no {missing}")), "{e}");
            let other = PATH_MUST_CROSS.iter().find(|c| **c != missing).unwrap();
            assert!(!e.contains(&format!("uses no {other}")), "{e}");
        }
        // No latch cell: dfflibmap stops with an ERROR naming Yosys's latch.
        let defs: Vec<&crate::cells::CellDef> = ["inv_4", "nand2_1", "nand3_1", "o21ai_1", "xnor2_1"].iter().map(|c| crate::cells::find(c).unwrap()).collect();
        let lib = d.join("no-latch.lib");
        std::fs::write(&lib, crate::check::sta::tests::scalar_lib_of(&defs, 1.0)).unwrap();
        let e = check_timed_path(&kit, &root(), &lib, &root().join(PATH_DESIGN), PATH_TOP, &root().join(PATH_SDC), &d.join("w-no-latch")).unwrap_err();
        assert!(e.contains("ERROR") && e.contains("$_DLATCH_P_"), "{e}");
        std::fs::remove_dir_all(d).ok();
    }
}
