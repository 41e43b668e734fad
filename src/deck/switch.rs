//! Switch-level evaluation of a cell netlist: each FET is a switch that an
//! NMOS closes when its gate is high and a PMOS closes when its gate is
//! low. It tells what a netlist computes (the level of every node for one
//! input vector) without a simulator, so that a netlist that is wired
//! wrongly but sized rightly (a drain on a dangling node, a stack in the
//! wrong order) is caught before any ngspice run. Bodies (VPB, VNB) carry
//! no channel and take no part.
use super::netlist::{Kind, Netlist};
use std::collections::{BTreeMap, BTreeSet};

/// The level of a node for one input vector.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Level {
    High,
    Low,
    /// No conducting path to a driven node.
    Floating,
    /// Conducting paths to both a high and a low driven node.
    Conflict,
    /// Whether it is driven, and to what, depends on a device whose gate
    /// is not resolved (floating, in conflict or itself unknown).
    Unknown,
}

/// A device's switch state for the current gate levels.
#[derive(Clone, Copy, PartialEq, Eq)]
enum Switch {
    On,
    Off,
    Maybe,
}

fn switch(kind: Kind, gate: Level) -> Switch {
    match (kind, gate) {
        (Kind::N, Level::High) | (Kind::P, Level::Low) => Switch::On,
        (Kind::N, Level::Low) | (Kind::P, Level::High) => Switch::Off,
        _ => Switch::Maybe,
    }
}

/// The levels of the driven nodes reachable from `from` through channels
/// that pass `ok`, walking through undriven nodes only (a driven node ends
/// the path: it is a source, not a wire).
fn reach(from: &str, edges: &[(&str, &str, Switch)], driven: &BTreeMap<&str, Level>, ok: &dyn Fn(Switch) -> bool) -> BTreeSet<bool> {
    let mut seen = BTreeSet::from([from]);
    let mut todo = vec![from];
    let mut levels = BTreeSet::new();
    while let Some(n) = todo.pop() {
        for (a, b, s) in edges {
            if !ok(*s) {
                continue;
            }
            let other = if *a == n {
                *b
            } else if *b == n {
                *a
            } else {
                continue;
            };
            if let Some(l) = driven.get(other) {
                levels.insert(*l == Level::High);
            } else if seen.insert(other) {
                todo.push(other);
            }
        }
    }
    levels
}

/// The level of every node that is a drain, source or gate of a device, for
/// one input vector (a port that only bodies touch has no level and is not
/// in the map). `vdd` is driven high, `gnd` low, each
/// input as given; every other node takes the level its channel paths give.
/// A node used as a gate starts unknown and the evaluation is repeated
/// until no level changes, so a multi-stage cell (an internal node that
/// gates the next stage) resolves stage by stage. A node whose level
/// depends on itself through a gate (feedback, as in a latch) stays
/// unknown: no stored charge or device strength is modelled, so none of
/// the cells here may rely on either. An input, `vdd` or `gnd`
/// that is not a port, or an input given twice, is an error.
pub fn evaluate(n: &Netlist, inputs: &[(&str, bool)], vdd: &str, gnd: &str) -> Result<BTreeMap<String, Level>, String> {
    let mut driven: BTreeMap<&str, Level> = BTreeMap::new();
    let fixed = [(vdd, true), (gnd, false)].into_iter().chain(inputs.iter().copied());
    for (pin, v) in fixed {
        if !n.ports.iter().any(|p| p == pin) {
            return Err(format!("netlist {}: '{pin}' is not one of its ports {:?}", n.name, n.ports));
        }
        if driven.insert(pin, if v { Level::High } else { Level::Low }).is_some() {
            return Err(format!("netlist {}: '{pin}' is driven twice", n.name));
        }
    }
    // Every node with a channel or a gate on it.
    let mut nodes: BTreeSet<&str> = BTreeSet::new();
    for d in &n.devices {
        nodes.extend([d.nodes[0].as_str(), d.nodes[1].as_str(), d.nodes[2].as_str()]);
    }
    let mut level: BTreeMap<&str, Level> = nodes.iter().map(|k| (*k, driven.get(k).copied().unwrap_or(Level::Unknown))).collect();
    // Monotone in definedness, so it settles within one pass per node; the
    // bound only guards against a bug in that argument.
    for _ in 0..=nodes.len() + 1 {
        let edges: Vec<(&str, &str, Switch)> = n.devices.iter().map(|d| (d.nodes[0].as_str(), d.nodes[2].as_str(), switch(d.kind, level[d.nodes[1].as_str()]))).collect();
        let mut next = level.clone();
        for node in nodes.iter().filter(|k| !driven.contains_key(*k)) {
            let sure = reach(node, &edges, &driven, &|s| s == Switch::On);
            let maybe = reach(node, &edges, &driven, &|s| s != Switch::Off);
            let l = if sure.len() == 2 {
                Level::Conflict
            } else if sure.len() == 1 && maybe.len() == 1 {
                if sure.contains(&true) {
                    Level::High
                } else {
                    Level::Low
                }
            } else if maybe.is_empty() {
                Level::Floating
            } else {
                Level::Unknown
            };
            next.insert(node, l);
        }
        if next == level {
            return Ok(level.into_iter().map(|(k, v)| (k.to_string(), v)).collect());
        }
        level = next;
    }
    Err(format!("netlist {}: the switch-level levels did not settle", n.name))
}

fn vector_name(inputs: &[&str], v: &[bool]) -> String {
    inputs.iter().zip(v).map(|(p, b)| format!("{p}={}", *b as u8)).collect::<Vec<_>>().join(" ")
}

/// The netlist's output against the function `f` for every input vector,
/// with VPWR high and VGND low: one message per vector whose output is not
/// the function's level (floating, in conflict, unknown or the other
/// level), naming the vector. Empty means the netlist computes `f`. A
/// netlist that cannot be evaluated, or has no such output node, gives a
/// message too: a check that cannot run is not a pass.
pub fn check_function(n: &Netlist, inputs: &[&str], output: &str, f: &dyn Fn(&[bool]) -> bool) -> Vec<String> {
    check_function_where(n, inputs, output, &|v: &[bool]| Some(f(v)))
}

/// The same where the function decides the output: a vector for which `f`
/// gives None (a latch closed, its output the stored state) is not judged
/// here; the rest are, and at least one must be.
pub fn check_function_where(n: &Netlist, inputs: &[&str], output: &str, f: &dyn Fn(&[bool]) -> Option<bool>) -> Vec<String> {
    if !n.ports.iter().any(|p| p == output) {
        return vec![format!("netlist {}: output '{output}' is not one of its ports {:?}", n.name, n.ports)];
    }
    let mut out = Vec::new();
    let mut judged = 0;
    // The vectors in the leakage states' order (cells::binary_vectors).
    for v in crate::cells::binary_vectors(inputs.len()) {
        let assign: Vec<(&str, bool)> = inputs.iter().copied().zip(v.iter().copied()).collect();
        let levels = match evaluate(n, &assign, "VPWR", "VGND") {
            Ok(l) => l,
            Err(e) => return vec![e],
        };
        let Some(want) = f(&v) else { continue };
        judged += 1;
        let got = levels.get(output).copied().unwrap_or(Level::Floating);
        let ok = matches!((got, want), (Level::High, true) | (Level::Low, false));
        if !ok {
            out.push(format!("{}: {output} is {got:?}, the function gives {}", vector_name(inputs, &v), want as u8));
        }
    }
    if judged == 0 {
        out.push(format!("netlist {}: the function decides {output} for no input vector, so nothing was checked", n.name));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    fn net(body: &str) -> Netlist {
        Netlist::parse(body, "inline").unwrap()
    }

    const INV: &str = ".subckt inv A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n.ends\n";
    const NAND2: &str = ".subckt nand2 A B VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nX1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nX2 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX3 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n";
    /// Two inverters: the internal node m gates the second stage.
    const BUF: &str = ".subckt buf A VGND VNB VPB VPWR X\nX0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 m A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nX2 X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX3 VPWR m X VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n.ends\n";

    #[test]
    fn inverter_levels() {
        let n = net(INV);
        assert_eq!(evaluate(&n, &[("A", false)], "VPWR", "VGND").unwrap()["Y"], Level::High);
        assert_eq!(evaluate(&n, &[("A", true)], "VPWR", "VGND").unwrap()["Y"], Level::Low);
        assert!(check_function(&n, &["A"], "Y", &|v| !v[0]).is_empty());
        // The wrong function is named for both vectors.
        let m = check_function(&n, &["A"], "Y", &|v| v[0]);
        assert_eq!(m, ["A=0: Y is High, the function gives 0", "A=1: Y is Low, the function gives 1"]);
    }

    #[test]
    fn nand2_and_its_internal_node() {
        let n = net(NAND2);
        assert!(check_function(&n, &["A", "B"], "Y", &|v| !(v[0] && v[1])).is_empty());
        // With B=0 the stack node n1 has no path: A=1 ties it to Y (high), A=0 leaves it floating.
        assert_eq!(evaluate(&n, &[("A", true), ("B", false)], "VPWR", "VGND").unwrap()["n1"], Level::High);
        assert_eq!(evaluate(&n, &[("A", false), ("B", false)], "VPWR", "VGND").unwrap()["n1"], Level::Floating);
        // An AND is wrong in every vector.
        assert_eq!(check_function(&n, &["A", "B"], "Y", &|v| v[0] && v[1]).len(), 4);
        // The stack order does not matter to the function, the input order of the vectors does.
        let m = check_function(&n, &["A", "B"], "Y", &|v| !v[0]);
        assert_eq!(m, ["A=1 B=0: Y is High, the function gives 0"]);
    }

    #[test]
    fn two_stage_buffer_resolves_its_internal_gate() {
        let n = net(BUF);
        for a in [false, true] {
            let l = evaluate(&n, &[("A", a)], "VPWR", "VGND").unwrap();
            let (m, x) = if a { (Level::Low, Level::High) } else { (Level::High, Level::Low) };
            assert_eq!((l["m"], l["X"]), (m, x), "A={a}");
        }
        assert!(check_function(&n, &["A"], "X", &|v| v[0]).is_empty());
        // Cut the first stage's pull-up: with A=1 m is low, with A=0 it floats
        // and the second stage, gated by it, is unknown.
        let cut = net(&BUF.replace("X1 m A VPWR", "X1 cut A VPWR"));
        let l = evaluate(&cut, &[("A", false)], "VPWR", "VGND").unwrap();
        assert_eq!((l["m"], l["X"]), (Level::Floating, Level::Unknown));
        assert_eq!(check_function(&cut, &["A"], "X", &|v| v[0]), ["A=0: X is Unknown, the function gives 0"]);
    }

    /// A PMOS drain moved to a dangling node: only the vector where that
    /// PMOS alone should pull the output high is reported.
    #[test]
    fn dangling_pmos_drain_floats_the_output() {
        let n = net(&NAND2.replace("X0 Y A VPWR", "X0 dangle A VPWR"));
        let l = evaluate(&n, &[("A", false), ("B", true)], "VPWR", "VGND").unwrap();
        assert_eq!((l["Y"], l["dangle"]), (Level::Floating, Level::High));
        assert_eq!(check_function(&n, &["A", "B"], "Y", &|v| !(v[0] && v[1])), ["A=0 B=1: Y is Floating, the function gives 1"]);
    }

    /// A PMOS whose gate is tied to VGND fights the pull-down whenever it
    /// conducts: a conflict where the inverter should be low.
    #[test]
    fn short_is_a_conflict() {
        let n = net(&INV.replace(".ends", "X2 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n.ends"));
        assert_eq!(evaluate(&n, &[("A", true)], "VPWR", "VGND").unwrap()["Y"], Level::Conflict);
        assert_eq!(check_function(&n, &["A"], "Y", &|v| !v[0]), ["A=1: Y is Conflict, the function gives 0"]);
        // A conflict on a node that gates the next stage leaves that stage unknown.
        let b = net(&BUF.replace(".ends", "X4 m VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n.ends"));
        let l = evaluate(&b, &[("A", true)], "VPWR", "VGND").unwrap();
        assert_eq!((l["m"], l["X"]), (Level::Conflict, Level::Unknown));
    }

    /// A device whose gate is unresolved makes a node unknown when it could
    /// change the node's level, and not when the node is driven either way.
    #[test]
    fn unresolved_gate_gives_unknown_only_where_it_matters() {
        // Y is driven low by A=1; an NMOS gated by the floating node f can only add another low path.
        let n = net(&INV.replace(".ends", "X2 Y f VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends"));
        assert_eq!(evaluate(&n, &[("A", true)], "VPWR", "VGND").unwrap()["Y"], Level::Low);
        // With A=0 Y is high, but that NMOS could pull it low too.
        assert_eq!(evaluate(&n, &[("A", false)], "VPWR", "VGND").unwrap()["Y"], Level::Unknown);
    }

    #[test]
    fn bad_pins_are_errors() {
        let n = net(INV);
        assert!(evaluate(&n, &[("Z", true)], "VPWR", "VGND").unwrap_err().contains("'Z' is not one of its ports"));
        assert!(evaluate(&n, &[("A", true), ("A", false)], "VPWR", "VGND").unwrap_err().contains("driven twice"));
        assert!(evaluate(&n, &[("A", true)], "VDD", "VGND").is_err());
        assert_eq!(check_function(&n, &["A"], "Z", &|v| !v[0]).len(), 1, "a missing output is a message, not a pass");
        assert_eq!(check_function(&n, &["Q"], "Y", &|v| !v[0]).len(), 1, "an input that is not a port is a message");
    }
}
