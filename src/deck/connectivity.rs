//! Our netlist against the kit cell it is sized like, device by device and
//! node by node: the same circuit up to the names of internal nodes. The
//! netlists gate compares sizes per (type, gate, W, L) as well; that alone
//! passes a netlist whose drain is on the wrong node, which this does not.
use super::netlist::{size_key, Device, Kind, Netlist};
use std::collections::{BTreeMap, BTreeSet};

/// A device as the comparison sees it: type and model, gate, the unordered
/// {drain, source} pair (a FET is symmetric, the kit writes either order),
/// body, and W and L rounded to 0.1 nm by the size comparison's own
/// size_key (src/deck/netlist.rs).
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Sig {
    kind: Kind,
    model: String,
    gate: String,
    chan: (String, String),
    body: String,
    w: i64,
    l: i64,
}

/// The device's signature with each node renamed by `name`; None if a node
/// has no name yet (an internal node not yet mapped).
fn sig(d: &Device, name: &dyn Fn(&str) -> Option<String>) -> Option<Sig> {
    let (a, b) = (name(&d.nodes[0])?, name(&d.nodes[2])?);
    Some(Sig { kind: d.kind, model: d.model.clone(), gate: name(&d.nodes[1])?, chan: if a <= b { (a, b) } else { (b, a) }, body: name(&d.nodes[3])?, w: size_key(d.w), l: size_key(d.l) })
}

fn describe(d: &Device) -> String {
    format!("{} ({:?} {}, drain {}, gate {}, source {}, body {}, W={} L={})", d.name, d.kind, d.model, d.nodes[0], d.nodes[1], d.nodes[2], d.nodes[3], d.w, d.l)
}

fn internal_nodes(n: &Netlist) -> Vec<String> {
    let ports: BTreeSet<&str> = n.ports.iter().map(|s| s.as_str()).collect();
    let set: BTreeSet<&str> = n.devices.iter().flat_map(|d| d.nodes.iter().map(|s| s.as_str())).filter(|s| !ports.contains(s)).collect();
    set.into_iter().map(|s| s.to_string()).collect()
}

/// What sits on an internal node: per device terminal, (type, model,
/// terminal role, W, L), sorted. A renaming can only map a node to one with
/// the same incidence.
fn incidence(n: &Netlist, node: &str) -> Vec<(Kind, String, &'static str, i64, i64)> {
    let mut v = Vec::new();
    for d in &n.devices {
        for (k, role) in [(0, "channel"), (1, "gate"), (2, "channel"), (3, "body")] {
            if d.nodes[k] == node {
                v.push((d.kind, d.model.clone(), role, size_key(d.w), size_key(d.l)));
            }
        }
    }
    v.sort();
    v
}

fn counts(sigs: impl Iterator<Item = Sig>) -> BTreeMap<Sig, usize> {
    let mut m = BTreeMap::new();
    for s in sigs {
        *m.entry(s).or_insert(0) += 1;
    }
    m
}

struct Search<'a> {
    ours: &'a Netlist,
    order: Vec<String>,
    candidates: BTreeMap<String, Vec<String>>,
    kit_counts: BTreeMap<Sig, usize>,
    ports: BTreeSet<String>,
}

impl Search<'_> {
    fn rename(&self, map: &BTreeMap<String, String>) -> impl Fn(&str) -> Option<String> + '_ {
        let ports = self.ports.clone();
        let map = map.clone();
        move |s: &str| if ports.contains(s) { Some(s.to_string()) } else { map.get(s).cloned() }
    }

    /// Devices of ours whose nodes are all named under `map`, counted by
    /// signature; none may outnumber the kit's devices of that signature.
    fn consistent(&self, map: &BTreeMap<String, String>) -> bool {
        let f = self.rename(map);
        counts(self.ours.devices.iter().filter_map(|d| sig(d, &f))).iter().all(|(s, k)| self.kit_counts.get(s).is_some_and(|m| k <= m))
    }

    /// Depth-first over the internal nodes in `order`, each to an unused
    /// kit node of the same incidence, pruned as soon as the devices named
    /// so far cannot all have a kit counterpart.
    fn exact(&self, i: usize, map: &mut BTreeMap<String, String>, used: &mut BTreeSet<String>) -> bool {
        if !self.consistent(map) {
            return false;
        }
        let Some(node) = self.order.get(i) else { return true };
        for c in &self.candidates[node] {
            if used.contains(c) {
                continue;
            }
            map.insert(node.clone(), c.clone());
            used.insert(c.clone());
            if self.exact(i + 1, map, used) {
                return true;
            }
            map.remove(node);
            used.remove(c);
        }
        false
    }

    /// Devices of ours with a kit counterpart under a complete `map`.
    fn matched(&self, map: &BTreeMap<String, String>) -> usize {
        let f = self.rename(map);
        let ours = counts(self.ours.devices.iter().filter_map(|d| sig(d, &f)));
        ours.iter().map(|(s, k)| (*k).min(self.kit_counts.get(s).copied().unwrap_or(0))).sum()
    }

    /// The complete renaming that matches the most devices, for the report
    /// when none matches them all; stops after `budget` renamings.
    fn closest(&self, i: usize, map: &mut BTreeMap<String, String>, used: &mut BTreeSet<String>, best: &mut Option<(usize, BTreeMap<String, String>)>, budget: &mut usize) {
        if *budget == 0 {
            return;
        }
        let Some(node) = self.order.get(i) else {
            *budget -= 1;
            let m = self.matched(map);
            if best.as_ref().is_none_or(|(b, _)| m > *b) {
                *best = Some((m, map.clone()));
            }
            return;
        };
        for c in &self.candidates[node] {
            if used.contains(c) {
                continue;
            }
            map.insert(node.clone(), c.clone());
            used.insert(c.clone());
            self.closest(i + 1, map, used, best, budget);
            map.remove(node);
            used.remove(c);
        }
    }
}

/// Compare our netlist with the kit cell's (as `kit_netlist` reads it):
/// the same ports by name and order, and a one-to-one renaming of internal
/// nodes under which every device of ours has its own kit device of the
/// same type, model, gate, {drain, source}, body, W and L. Returns the
/// differences found; empty means the two are the same circuit.
pub fn compare_connectivity(ours: &Netlist, kit: &Netlist) -> Vec<String> {
    let mut diffs = Vec::new();
    if ours.ports != kit.ports {
        return vec![format!("ports {:?} differ from the kit's {:?}; connectivity not compared", ours.ports, kit.ports)];
    }
    let ports: BTreeSet<String> = ours.ports.iter().cloned().collect();
    // First, each device with its internal nodes written as one name: what
    // differs here differs under every renaming, and is named plainly.
    let blur = |s: &str| Some(if ports.contains(s) { s.to_string() } else { "(internal)".to_string() });
    let mut kit_blurred = counts(kit.devices.iter().filter_map(|d| sig(d, &blur)));
    for d in &ours.devices {
        let s = sig(d, &blur).expect("every node has a blurred name");
        match kit_blurred.get_mut(&s) {
            Some(k) if *k > 0 => *k -= 1,
            _ => diffs.push(format!("device {} has no kit device of that type, gate, body, size and port connection", describe(d))),
        }
    }
    for (s, k) in kit_blurred.iter().filter(|(_, k)| **k > 0) {
        diffs.push(format!("{k} kit device(s) {:?} gate {}, channel {}-{}, body {}, W={} L={} have no device of ours", s.kind, s.gate, s.chan.0, s.chan.1, s.body, s.w as f64 / 1e4, s.l as f64 / 1e4));
    }
    let (oi, ki) = (internal_nodes(ours), internal_nodes(kit));
    if oi.len() != ki.len() {
        diffs.push(format!("{} internal nodes ({}), the kit cell has {} ({})", oi.len(), oi.join(", "), ki.len(), ki.join(", ")));
    }
    if ours.devices.len() != kit.devices.len() {
        diffs.push(format!("{} devices, the kit cell has {}", ours.devices.len(), kit.devices.len()));
    }
    if !diffs.is_empty() {
        return diffs;
    }
    let mut candidates = BTreeMap::new();
    for o in &oi {
        let inc = incidence(ours, o);
        let c: Vec<String> = ki.iter().filter(|k| incidence(kit, k) == inc).cloned().collect();
        if c.is_empty() {
            diffs.push(format!("internal node {o} ({} device terminals on it) has no kit node with the same devices on it", inc.len()));
        }
        candidates.insert(o.clone(), c);
    }
    if !diffs.is_empty() {
        return diffs;
    }
    // The most constrained node first: fewest candidates, then most terminals.
    let mut order = oi.clone();
    order.sort_by_key(|o| (candidates[o].len(), std::cmp::Reverse(incidence(ours, o).len())));
    let identity = |s: &str| Some(s.to_string());
    let search = Search { ours, order, candidates, kit_counts: counts(kit.devices.iter().filter_map(|d| sig(d, &identity))), ports };
    let (mut map, mut used) = (BTreeMap::new(), BTreeSet::new());
    if search.exact(0, &mut map, &mut used) {
        return Vec::new();
    }
    let mut best = None;
    let mut budget = 100_000;
    search.closest(0, &mut BTreeMap::new(), &mut BTreeSet::new(), &mut best, &mut budget);
    let mut msg = format!("no renaming of the internal nodes ({}) to the kit's ({}) connects every device as the kit cell does", oi.join(", "), ki.join(", "));
    if let Some((_, map)) = best {
        let f = search.rename(&map);
        let mut left = search.kit_counts.clone();
        let mut odd = Vec::new();
        for d in &ours.devices {
            let s = sig(d, &f).expect("a complete renaming");
            match left.get_mut(&s) {
                Some(k) if *k > 0 => *k -= 1,
                _ => odd.push(d.name.clone()),
            }
        }
        let named: Vec<String> = map.iter().map(|(a, b)| format!("{a}->{b}")).collect();
        msg.push_str(&format!("; the closest ({}) leaves {} without a kit counterpart", named.join(", "), odd.join(", ")));
    }
    vec![msg]
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::deck::netlist::kit_netlist;

    const KIT_NAND2: &str = ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\nX1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\nX2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n";
    const NAND2: &str = ".subckt nand2_1 A B VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nX1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nX2 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX3 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n";

    fn kit_nand2() -> Netlist {
        kit_netlist(KIT_NAND2, "sky130_fd_sc_hd__nand2_1", "nand2_1").unwrap()
    }

    fn net(t: &str) -> Netlist {
        Netlist::parse(t, "inline").unwrap()
    }

    #[test]
    fn renamed_internal_node_and_swapped_drain_source_match() {
        assert!(compare_connectivity(&net(NAND2), &kit_nand2()).is_empty());
        // Drain and source written the other way round, devices in another order.
        let flipped = NAND2.replace("X2 VGND B n1", "X2 n1 B VGND").replace("X0 Y A VPWR", "X0 VPWR A Y");
        assert!(compare_connectivity(&net(&flipped), &kit_nand2()).is_empty());
        let n = net(NAND2);
        let mut shuffled = n.clone();
        shuffled.devices.reverse();
        assert!(compare_connectivity(&shuffled, &kit_nand2()).is_empty());
    }

    #[test]
    fn dangling_drain_fails_naming_the_device() {
        let d = compare_connectivity(&net(&NAND2.replace("X0 Y A VPWR", "X0 dangle A VPWR")), &kit_nand2());
        assert!(d.iter().any(|m| m.starts_with("device X0 ") && m.contains("drain dangle")), "{d:?}");
        assert!(d.iter().any(|m| m.contains("2 internal nodes (dangle, n1), the kit cell has 1 (a_113_47#)")), "{d:?}");
    }

    #[test]
    fn body_model_and_size_count() {
        let kit = kit_nand2();
        for (from, to) in [
            ("X3 n1 A Y VNB", "X3 n1 A Y VGND"),
            ("X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8", "X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_lvt"),
            ("X3 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65", "X3 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.6502"),
            ("X2 VGND B n1", "X2 VGND A n1"),
        ] {
            assert!(!compare_connectivity(&net(&NAND2.replace(from, to)), &kit).is_empty(), "{to}");
        }
        let mut ports = net(NAND2);
        ports.ports.swap(0, 1);
        assert!(compare_connectivity(&ports, &kit)[0].contains("ports"));
    }

    /// The stack order of nand2 swapped (A at VGND, B at Y): every device
    /// keeps its type, gate and size, but two of them change nodes.
    #[test]
    fn stack_order_swapped_fails() {
        let swapped = NAND2.replace("X2 VGND B n1", "X2 VGND A n1").replace("X3 n1 A Y", "X3 n1 B Y");
        let d = compare_connectivity(&net(&swapped), &kit_nand2());
        assert!(d.iter().any(|m| m.starts_with("device X2 ")) && d.iter().any(|m| m.starts_with("device X3 ")), "{d:?}");
    }

    /// Two pull-down stacks A-B and C-D; the devices at VGND of the two
    /// stacks swapped between the internal nodes gives stacks A-D and C-B.
    /// Each device alone still looks like one of the kit's and each node
    /// still carries two NMOS channels: only the renaming search can tell.
    #[test]
    fn devices_swapped_between_internal_nodes_fail() {
        let kit = ".subckt k A B C D VGND VNB VPB VPWR Y\nX0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX1 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX2 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX3 Y D n2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n";
        let kit = kit_netlist(kit, "k", "k").unwrap();
        let same = net(&kit.text().replace("n1", "s").replace("n2", "n1").replace(" s ", " n2 "));
        assert!(compare_connectivity(&same, &kit).is_empty(), "the two nodes renamed into each other still match");
        let swapped = net(&kit.text().replace("X0 n1 A", "X0 n2 A").replace("X2 n2 C", "X2 n1 C"));
        let d = compare_connectivity(&swapped, &kit);
        assert_eq!(d.len(), 1, "{d:?}");
        assert!(d[0].starts_with("no renaming of the internal nodes (n1, n2)") && d[0].contains("without a kit counterpart"), "{d:?}");
    }

    /// Every device has its kit counterpart when internal nodes are blurred
    /// and the node and device counts agree, but one internal node of ours
    /// carries devices no kit node carries together: that node alone is
    /// named, before any renaming is searched. Kit: k1 {0.65}, k2 {0.65,
    /// 1.0}, k3 {1.0} (NMOS channel terminals by W); ours: n1 {0.65}, n2
    /// {0.65}, n3 {1.0, 1.0}, where n1 and n2 each match k1.
    #[test]
    fn an_internal_node_with_no_kit_node_of_its_devices_is_named() {
        let kit = ".subckt k A B C D VGND VNB VPB VPWR Y\nX0 k1 A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX1 Y B k2 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX2 k2 C VGND VNB sky130_fd_pr__nfet_01v8 w=1e+06u l=150000u\nX3 Y D k3 VNB sky130_fd_pr__nfet_01v8 w=1e+06u l=150000u\n.ends\n";
        let kit = kit_netlist(kit, "k", "k").unwrap();
        let ours = ".subckt k A B C D VGND VNB VPB VPWR Y\nX0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 Y B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX2 n3 C VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15\nX3 Y D n3 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15\n.ends\n";
        assert_eq!(compare_connectivity(&net(ours), &kit), ["internal node n3 (2 device terminals on it) has no kit node with the same devices on it"]);
        // The kit's shape under our names matches.
        let same = ours.replace("X2 n3 C VGND", "X2 n2 C VGND").replace("X0 n1 A", "X0 n3 A").replace("X3 Y D n3", "X3 Y D n1");
        assert!(compare_connectivity(&net(&same), &kit).is_empty());
        // Two such nodes are both named.
        let two = ours.replace("X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65", "X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0").replace("X2 n3 C VGND VNB sky130_fd_pr__nfet_01v8 w=1.0", "X2 n3 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65");
        let kit_two = kit.text().replace("X0 k1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65", "X0 k1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1").replace("X2 k2 C VGND VNB sky130_fd_pr__nfet_01v8 w=1", "X2 k2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65");
        let d = compare_connectivity(&net(&two), &net(&kit_two));
        assert_eq!(d.len(), 2, "{d:?}");
        assert!(d.iter().all(|m| m.contains("has no kit node with the same devices on it")), "{d:?}");
    }
}
