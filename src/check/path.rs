//! The timed-path check: one path of the mapped test design, timed by
//! OpenSTA with the Liberty under test and by ngspice on our transistor
//! netlists, both edges within the specification's timed-path limit (10 %).
//!
//! The path is the longest input-to-output path by cell count (ties: input
//! name, then instance and pin names). The other inputs are held at the first
//! vector, in binary order, that sensitizes it: every gate on the path sees
//! its side pins steady at values that let the path pin control the output,
//! so the transition travels this path alone.
use super::sta::{path_arrivals, sta_times_clean, Edge, PathReport};
use super::synth::{map_design, parse_netlist, Netlist};
use crate::cells;
use crate::deck::Kit;
use crate::sim::ngspice::run_deck;
use crate::sim::{JobLabel, Records};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// The specification's timed-path limit: |sta - spice| / spice.
pub const PATH_LIMIT: f64 = 0.10;
/// A timed path goes through at least this many cells.
pub const MIN_PATH_CELLS: usize = 5;
/// Supply and temperature of the tt corner the cells are characterised at.
pub const VDD: f64 = 1.8;
pub const TEMP_C: f64 = 25.0;
pub const CORNER: &str = "tt";

/// The test design of the timed-path check, under the project root.
pub const CHAIN_DESIGN: &str = "tests/cases/chain.v";
pub const CHAIN_SDC: &str = "tests/cases/chain.sdc";
pub const CHAIN_TOP: &str = "chain";

/// The constraint values of the timed-path check as chain.sdc sets them, for
/// a test that compares them with the specification's.
pub fn chain_sdc(root: &Path) -> Result<PathSdc, String> {
    let p = root.join(CHAIN_SDC);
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
    /// Output edge for a given input edge: every cell here inverts.
    pub fn output_edge(&self, input: Edge) -> Edge {
        if self.hops.len().is_multiple_of(2) {
            input
        } else {
            input.flip()
        }
    }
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
    let cm = canon_map(nl);
    // sinks of each net: (instance index, pin)
    let mut sinks: BTreeMap<String, Vec<(usize, String)>> = BTreeMap::new();
    let mut out_net: Vec<String> = Vec::new();
    for (k, inst) in nl.instances.iter().enumerate() {
        let def = cell_def(&inst.cell, &inst.name)?;
        for p in &def.inputs {
            let net = inst.pins.get(*p).ok_or_else(|| format!("instance {}: input pin {p} unconnected", inst.name))?;
            sinks.entry(canon(&cm, net).to_string()).or_default().push((k, p.to_string()));
        }
        let y = inst.pins.get(def.output).ok_or_else(|| format!("instance {}: output pin {} unconnected", inst.name, def.output))?;
        out_net.push(canon(&cm, y).to_string());
    }
    let mut outputs_of: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for o in &nl.outputs {
        outputs_of.entry(canon(&cm, o).to_string()).or_default().push(o.clone());
    }
    // best suffix from each net to an output, by depth-first search with memo
    fn best_from(
        net: &str,
        nl: &Netlist,
        sinks: &BTreeMap<String, Vec<(usize, String)>>,
        out_net: &[String],
        outputs_of: &BTreeMap<String, Vec<String>>,
        memo: &mut BTreeMap<String, Option<Suffix>>,
        onstack: &mut BTreeSet<String>,
    ) -> Result<Option<Suffix>, String> {
        if let Some(m) = memo.get(net) {
            return Ok(m.clone());
        }
        if !onstack.insert(net.to_string()) {
            return Err(format!("combinational loop through net {net}"));
        }
        let mut best: Option<Suffix> = outputs_of.get(net).and_then(|o| o.iter().min()).map(|o| (Vec::new(), o.clone()));
        for (k, pin) in sinks.get(net).map(|v| v.as_slice()).unwrap_or(&[]) {
            if let Some((rest, out)) = best_from(&out_net[*k], nl, sinks, out_net, outputs_of, memo, onstack)? {
                let mut hops = vec![(nl.instances[*k].name.clone(), pin.clone())];
                hops.extend(rest);
                let cand = (hops, out);
                if best.as_ref().map(|b| better(&cand, b)).unwrap_or(true) {
                    best = Some(cand);
                }
            }
        }
        onstack.remove(net);
        memo.insert(net.to_string(), best.clone());
        Ok(best)
    }
    let mut memo = BTreeMap::new();
    let mut onstack = BTreeSet::new();
    let mut best: Option<(String, Suffix)> = None;
    let mut inputs = nl.inputs.clone();
    inputs.sort();
    for i in &inputs {
        if let Some(s) = best_from(canon(&cm, i), nl, &sinks, &out_net, &outputs_of, &mut memo, &mut onstack)? {
            // inputs in name order: replace only on a strictly longer path
            if best.as_ref().map(|(_, b)| s.0.len() > b.0.len()).unwrap_or(true) {
                best = Some((i.clone(), s));
            }
        }
    }
    let (input, (hops, output)) = best.ok_or_else(|| format!("design {} has no path from an input to an output", nl.module))?;
    if hops.len() < MIN_PATH_CELLS {
        return Err(format!(
            "design {}: the longest path ({input} -> {output}) has {} cells; the timed path needs at least {MIN_PATH_CELLS}",
            nl.module,
            hops.len()
        ));
    }
    let by_name: BTreeMap<&str, usize> = nl.instances.iter().enumerate().map(|(k, i)| (i.name.as_str(), k)).collect();
    let mut from = canon(&cm, &input).to_string();
    let mut path = Vec::new();
    for (name, pin) in hops {
        let k = by_name[name.as_str()];
        let inst = &nl.instances[k];
        path.push(Hop { instance: name, pin, cell: inst.cell.clone(), from_net: from.clone(), to_net: out_net[k].clone() });
        from = out_net[k].clone();
    }
    Ok(TimedPath { input, output, hops: path })
}

/// Logic value of every net for one input vector (`values`: input port ->
/// value). Nets are keyed by their canonical name (assigns resolved).
pub fn evaluate(nl: &Netlist, values: &BTreeMap<String, bool>) -> Result<BTreeMap<String, bool>, String> {
    let cm = canon_map(nl);
    let mut v: BTreeMap<String, bool> = BTreeMap::new();
    for i in &nl.inputs {
        let b = values.get(i).ok_or_else(|| format!("no value for input {i}"))?;
        v.insert(canon(&cm, i).to_string(), *b);
    }
    let mut left: Vec<usize> = (0..nl.instances.len()).collect();
    while !left.is_empty() {
        let before = left.len();
        let mut still = Vec::new();
        for k in left {
            let inst = &nl.instances[k];
            let def = cell_def(&inst.cell, &inst.name)?;
            let mut ins = Vec::new();
            for p in &def.inputs {
                let net = inst.pins.get(*p).ok_or_else(|| format!("instance {}: input pin {p} unconnected", inst.name))?;
                match is_const(canon(&cm, net)).or_else(|| v.get(canon(&cm, net)).copied()) {
                    Some(b) => ins.push(b),
                    None => break,
                }
            }
            if ins.len() < def.inputs.len() {
                still.push(k);
                continue;
            }
            let y = inst.pins.get(def.output).ok_or_else(|| format!("instance {}: output pin {} unconnected", inst.name, def.output))?;
            v.insert(canon(&cm, y).to_string(), def.eval(&ins));
        }
        if still.len() == before {
            let names: Vec<&str> = still.iter().map(|k| nl.instances[*k].name.as_str()).collect();
            return Err(format!("cannot evaluate instance(s) {} (undriven input or loop)", names.join(", ")));
        }
        left = still;
    }
    Ok(v)
}

/// Side-input values (in port order) that sensitize `path`: the first vector
/// in binary order (first side input most significant) under which toggling
/// the path input toggles every net of the path, each path gate's side pins
/// stay put and let the path pin control the gate, and the output toggles.
pub fn sensitize(nl: &Netlist, path: &TimedPath) -> Result<Vec<(String, bool)>, String> {
    let cm = canon_map(nl);
    let sides: Vec<String> = nl.inputs.iter().filter(|i| **i != path.input).cloned().collect();
    if sides.len() > 20 {
        return Err(format!("design {} has {} side inputs; the search covers at most 20", nl.module, sides.len()));
    }
    let by_name: BTreeMap<&str, &super::synth::Instance> = nl.instances.iter().map(|i| (i.name.as_str(), i)).collect();
    let n = sides.len();
    'vector: for k in 0..(1u64 << n) {
        let side_vals: Vec<(String, bool)> = sides.iter().enumerate().map(|(j, s)| (s.clone(), (k >> (n - 1 - j)) & 1 == 1)).collect();
        let mut vals: BTreeMap<String, bool> = side_vals.iter().cloned().collect();
        vals.insert(path.input.clone(), false);
        let lo = evaluate(nl, &vals)?;
        vals.insert(path.input.clone(), true);
        let hi = evaluate(nl, &vals)?;
        let value = |m: &BTreeMap<String, bool>, net: &str| is_const(canon(&cm, net)).or_else(|| m.get(canon(&cm, net)).copied());
        for h in &path.hops {
            if value(&lo, &h.from_net) == value(&hi, &h.from_net) || value(&lo, &h.to_net) == value(&hi, &h.to_net) {
                continue 'vector;
            }
            let inst = by_name[h.instance.as_str()];
            let def = cell_def(&inst.cell, &inst.name)?;
            let mut side_in = Vec::new();
            for p in &def.inputs {
                let net = &inst.pins[*p];
                if *p == h.pin {
                    side_in.push(None);
                    continue;
                }
                let (a, b) = (value(&lo, net), value(&hi, net));
                if a != b || a.is_none() {
                    continue 'vector;
                }
                side_in.push(a);
            }
            let with = |x: bool| -> Vec<bool> { side_in.iter().map(|s| s.unwrap_or(x)).collect() };
            if def.eval(&with(false)) == def.eval(&with(true)) {
                continue 'vector;
            }
        }
        if value(&lo, &path.output) == value(&hi, &path.output) {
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
pub fn path_deck(
    models: &crate::deck::Models,
    subckts: &BTreeMap<String, String>,
    nl: &Netlist,
    path: &TimedPath,
    sides: &[(String, bool)],
    sdc: &PathSdc,
) -> Result<String, String> {
    let cm = canon_map(nl);
    let (ramp, t1, w) = bench_times(path, sdc);
    let t2 = t1 + w;
    let tstop = t2 + w;
    let f = |v: f64| format!("{v:.6e}");
    let mut d = String::new();
    d.push_str(&format!(
        "* irsmith timed path of {}: {} -> {} through {}\n",
        nl.module,
        path.input,
        path.output,
        path.instances().join(" ")
    ));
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
    let out_rise = path.output_edge(Edge::Rise).name();
    let out_fall = path.output_edge(Edge::Fall).name();
    d.push_str("\n.control\nset noaskquit\n");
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
pub fn check_settled(path: &TimedPath, recs: &Records) -> Result<(), String> {
    let start_high = path.output_edge(Edge::Rise) == Edge::Fall;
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
    pub path: TimedPath,
    pub sides: Vec<(String, bool)>,
    pub rise: EdgeCheck,
    pub fall: EdgeCheck,
    /// Both edges within PATH_LIMIT.
    pub pass: bool,
}

impl PathCheck {
    pub fn new(design: &str, path: TimedPath, sides: Vec<(String, bool)>, rise: EdgeCheck, fall: EdgeCheck) -> PathCheck {
        let pass = rise.pass && fall.pass;
        PathCheck { design: design.to_string(), path, sides, rise, fall, pass }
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
        format!(
            "timed path of {} ({} -> {} through {}): {}; {}; limit {:.0} % (the specification's timed-path limit): {}",
            self.design,
            self.path.input,
            self.path.output,
            self.path.instances().join(" "),
            e(&self.rise),
            e(&self.fall),
            100.0 * PATH_LIMIT,
            if self.pass { "PASS" } else { "FAIL" }
        )
    }
}

/// The STA report must walk exactly our path, entering each cell at its pin,
/// starting with the requested edge.
pub fn check_report_path(rep: &PathReport, path: &TimedPath, edge: Edge) -> Result<(), String> {
    let first = rep.points.first().ok_or("empty STA path")?;
    if first.pin != path.input || first.edge != edge {
        return Err(format!("STA path starts at {} {:?}, expected {} {:?}", first.pin, first.edge, path.input, edge));
    }
    let entered: Vec<String> = rep.points.iter().filter(|p| p.pin.contains('/')).map(|p| p.pin.clone()).step_by(2).collect();
    let want: Vec<String> = path.hops.iter().map(|h| format!("{}/{}", h.instance, h.pin)).collect();
    if entered != want || rep.instances() != path.instances() || rep.endpoint != path.output {
        return Err(format!(
            "STA timed another path: {} -> {} through [{}], expected through [{}]",
            rep.startpoint,
            rep.endpoint,
            rep.points.iter().map(|p| p.pin.as_str()).collect::<Vec<_>>().join(" "),
            want.join(" ")
        ));
    }
    if rep.points.last().map(|p| p.edge) != Some(path.output_edge(edge)) {
        return Err(format!("STA path ends with the wrong output edge for input {}", edge.name()));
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

/// The whole timed-path check of `design` (top `top`) with Liberty `lib` and
/// constraints `sdc`: map with Yosys, time with OpenSTA (clean), pick and
/// sensitize the path, time it in ngspice on the cells under `root`/cells,
/// compare. Intermediate files go under `work`. An error is a check that
/// could not run; a PathCheck with pass == false is a measured miss.
pub fn check_timed_path(kit: &Kit, root: &Path, lib: &Path, design: &Path, top: &str, sdc: &Path, work: &Path) -> Result<PathCheck, String> {
    let sdc_text = std::fs::read_to_string(sdc).map_err(|e| format!("cannot read SDC {}: {e}", sdc.display()))?;
    let sdc_vals = read_path_sdc(&sdc_text, &sdc.display().to_string())?;
    let mapped: PathBuf = map_design(lib, design, top, &work.join("synth"))?;
    sta_times_clean(lib, &mapped, top, sdc)?;
    let nl = parse_netlist(
        &std::fs::read_to_string(&mapped).map_err(|e| format!("cannot read {}: {e}", mapped.display()))?,
        &mapped.display().to_string(),
    )?;
    let path = longest_path(&nl)?;
    let sides = sensitize(&nl, &path)?;
    let (rise_rep, fall_rep) = path_arrivals(lib, &mapped, top, sdc, &path.input, &path.output, &sides, &work.join("sta"))?;
    check_report_path(&rise_rep, &path, Edge::Rise)?;
    check_report_path(&fall_rep, &path, Edge::Fall)?;
    let sta_rise = rise_rep.delay_from(&path.input)? * 1e-9;
    let sta_fall = fall_rep.delay_from(&path.input)? * 1e-9;
    let subckts = read_subckts(root, &nl)?;
    let netlists: Vec<crate::deck::Netlist> = subckts.iter().map(|(c, t)| crate::deck::Netlist::parse(t, c)).collect::<Result<_, _>>()?;
    let models = crate::sim::characterise::models_for(kit, CORNER, netlists.iter())?;
    let deck = path_deck(&models, &subckts, &nl, &path, &sides, &sdc_vals)?;
    let label = JobLabel { cell: top.to_string(), part: format!("timed path {} -> {}", path.input, path.output), point: "nominal".into() };
    let staged = vec![(crate::deck::models::STAGED_NAME.to_string(), models.text.clone())];
    let recs = run_deck(&label, &deck, &staged, &work.join("spice"), &path_records()).map_err(|e| e.to_string())?;
    check_settled(&path, &recs)?;
    let rise = compare_edge(Edge::Rise, sta_rise, recs["path.rise"])?;
    let fall = compare_edge(Edge::Fall, sta_fall, recs["path.fall"])?;
    Ok(PathCheck::new(top, path, sides, rise, fall))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::check::sta::scratch_dir;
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
        assert_eq!(p.output_edge(Edge::Rise), Edge::Rise);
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

    fn dummy_path() -> TimedPath {
        TimedPath { input: "a".into(), output: "y".into(), hops: vec![] }
    }

    #[test]
    fn one_failing_edge_fails_the_path_either_way() {
        let good = |e| compare_edge(e, 1.05e-10, 1e-10).unwrap();
        let high = |e| compare_edge(e, 1.2e-10, 1e-10).unwrap();
        let low = |e| compare_edge(e, 0.8e-10, 1e-10).unwrap();
        assert!(PathCheck::new("d", dummy_path(), vec![], good(Edge::Rise), good(Edge::Fall)).pass);
        assert!(!PathCheck::new("d", dummy_path(), vec![], high(Edge::Rise), good(Edge::Fall)).pass);
        assert!(!PathCheck::new("d", dummy_path(), vec![], good(Edge::Rise), low(Edge::Fall)).pass);
        assert!(!PathCheck::new("d", dummy_path(), vec![], low(Edge::Rise), good(Edge::Fall)).pass);
        assert!(!PathCheck::new("d", dummy_path(), vec![], good(Edge::Rise), high(Edge::Fall)).pass);
    }

    #[test]
    fn worst_error_is_the_larger_edge_in_both_orders() {
        let a = compare_edge(Edge::Rise, 1.02e-10, 1e-10).unwrap();
        let b = compare_edge(Edge::Fall, 1.07e-10, 1e-10).unwrap();
        let p1 = PathCheck::new("d", dummy_path(), vec![], a.clone(), b.clone());
        let p2 = PathCheck::new("d", dummy_path(), vec![], b, a);
        assert!((p1.worst_error() - 0.07).abs() < 1e-9);
        assert!((p2.worst_error() - 0.07).abs() < 1e-9);
    }

    #[test]
    fn settle_check_follows_the_output_edge() {
        let mut p = longest_path(&tiny()).unwrap(); // 6 cells: output follows input
        let recs = |v0: f64, v1: f64, v2: f64| -> Records {
            [("path.v0", v0), ("path.v1", v1), ("path.v2", v2)].iter().map(|(k, v)| (k.to_string(), *v)).collect()
        };
        check_settled(&p, &recs(0.0, 1.8, 0.0)).unwrap();
        assert!(check_settled(&p, &recs(1.8, 0.0, 1.8)).is_err());
        assert!(check_settled(&p, &recs(0.0, 1.5, 0.0)).is_err());
        p.hops.pop(); // odd: output inverts
        check_settled(&p, &recs(1.8, 0.0, 1.8)).unwrap();
        assert!(check_settled(&p, &recs(0.0, 1.8, 0.0)).is_err());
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
        let p = TimedPath { input: "a".into(), output: "y".into(), hops: vec![hop("_19_", "A", "inv_4"), hop("_21_", "B", "nand3_1")] };
        check_report_path(&rep, &p, Edge::Rise).unwrap();
        assert!(check_report_path(&rep, &p, Edge::Fall).is_err());
        let mut other = p.clone();
        other.hops[1].pin = "A".into();
        assert!(check_report_path(&rep, &other, Edge::Rise).is_err());
        let mut short = p.clone();
        short.hops.pop();
        assert!(check_report_path(&rep, &short, Edge::Rise).is_err());
    }

    #[test]
    fn deck_holds_the_bench() {
        let nl = tiny();
        let p = longest_path(&nl).unwrap();
        let s = sensitize(&nl, &p).unwrap();
        let subckts = read_subckts(&root(), &nl).unwrap();
        let sdc = PathSdc { input_transition_ns: 0.05, load_pf: 0.01 };
        let models = crate::deck::Models { text: "* none\n".into(), digest: "d1g".into(), note: "test models".into() };
        let d = path_deck(&models, &subckts, &nl, &p, &s, &sdc).unwrap();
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

    /// The whole flow with a scalar library, then twice more with every
    /// delay of that library scaled so that the STA delay of one edge sits a
    /// chosen distance from the spice delay of the first run: 8 % above it
    /// for the rising input (inside the 10 % limit) and 12 % below it for the
    /// falling input (past it). The verdicts and errors are judged against
    /// those set distances, not recomputed from the check's own fields.
    #[test]
    fn whole_flow_runs_with_a_scalar_library() {
        let _g = lock();
        let d = scratch_dir("t-path").unwrap();
        let kit = Kit::locate(crate::deck::kit::DEFAULT_KIT).unwrap();
        let run = |tag: &str, f: f64| -> PathCheck {
            let lib = d.join(format!("scalar-{tag}.lib"));
            std::fs::write(&lib, crate::check::sta::tests::scalar_lib_scaled(f)).unwrap();
            check_timed_path(&kit, &root(), &lib, &root().join(CHAIN_DESIGN), CHAIN_TOP, &root().join(CHAIN_SDC), &d.join(format!("work-{tag}"))).unwrap()
        };
        let r = run("1", 1.0);
        assert!(r.path.hops.len() >= MIN_PATH_CELLS);
        // STA with scalar tables: the path delay is the sum of the arcs.
        let sum = |rise_in: bool| -> f64 {
            r.path
                .hops
                .iter()
                .enumerate()
                .map(|(k, h)| {
                    let base = match h.cell.as_str() {
                        "inv_4" => 0.03,
                        "nand2_1" => 0.05,
                        _ => 0.07,
                    };
                    // cells invert: hop k's output rises when k is odd for a rising input
                    let out_rises = (k % 2 == 1) == rise_in;
                    if out_rises {
                        base
                    } else {
                        base * 0.8
                    }
                })
                .sum::<f64>()
                * 1e-9
        };
        assert!((r.rise.sta_s - sum(true)).abs() < 1e-14, "{} vs {}", r.rise.sta_s, sum(true));
        assert!((r.fall.sta_s - sum(false)).abs() < 1e-14);
        // Spice delays of our cells: positive and in a plausible range.
        for e in [&r.rise, &r.fall] {
            assert!(e.spice_s > 20e-12 && e.spice_s < 2e-9, "{e:?}");
        }
        assert_eq!((r.rise.edge, r.fall.edge), (Edge::Rise, Edge::Fall));
        // Rising input: STA at 1.08 times the spice delay.
        let up = run("up", 1.08 * r.rise.spice_s / r.rise.sta_s);
        // Falling input: STA at 0.88 times the spice delay.
        let down = run("down", 0.88 * r.fall.spice_s / r.fall.sta_s);
        for x in [&up, &down] {
            assert_eq!(x.path, r.path, "the scaled library maps and times the same path");
            assert_eq!((x.rise.spice_s, x.fall.spice_s), (r.rise.spice_s, r.fall.spice_s), "the spice bench does not read the Liberty");
        }
        assert!((up.rise.rel_error - 0.08).abs() < 1e-5, "{:?}", up.rise);
        assert!(up.rise.pass, "8 % is inside the 10 % limit: {:?}", up.rise);
        assert!((down.fall.rel_error - 0.12).abs() < 1e-5, "{:?}", down.fall);
        assert!(!down.fall.pass && !down.pass, "12 % below is past the 10 % limit and fails the path: {:?}", down.fall);
        assert!(down.summary().contains("FAIL"), "{}", down.summary());
        std::fs::remove_dir_all(d).ok();
    }

    #[test]
    fn chain_maps_onto_all_three_cells_with_a_deep_path() {
        let _g = lock();
        let d = scratch_dir("t-chain").unwrap();
        let lib = d.join("scalar.lib");
        std::fs::write(&lib, crate::check::sta::tests::scalar_lib()).unwrap();
        let mapped = map_design(&lib, &root().join(CHAIN_DESIGN), CHAIN_TOP, &d.join("w")).unwrap();
        let nl = parse_netlist(&std::fs::read_to_string(&mapped).unwrap(), "mapped").unwrap();
        let used: BTreeSet<&str> = nl.instances.iter().map(|i| i.cell.as_str()).collect();
        assert_eq!(used, ["inv_4", "nand2_1", "nand3_1"].into_iter().collect());
        assert!(longest_path(&nl).unwrap().hops.len() >= MIN_PATH_CELLS);
    }
}
