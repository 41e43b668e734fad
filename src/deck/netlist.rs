//! Our cell netlists: a plain subcircuit of sky130_fd_pr__nfet_01v8 and
//! sky130_fd_pr__pfet_01v8 devices. Parsed so that a design point can scale
//! every device's W and L by type, and so that its sizes can be checked
//! against the kit cell it is sized like.
use crate::point::Physical;
use std::path::Path;

pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8";
/// The PMOS of the kit's own sky130_fd_sc_hd cells (high Vth). Our netlists
/// keep PFET as the specification names it; the kit gate builds copies with
/// this model at run time to measure how much of the gap to the kit's
/// tables is the device choice (src/check/kit_gate.rs).
pub const PFET_HVT: &str = "sky130_fd_pr__pfet_01v8_hvt";

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Kind {
    N,
    P,
}

/// The type of a sky130_fd_pr FET from its model name.
pub fn kind_of(model: &str) -> Option<Kind> {
    let rest = model.strip_prefix("sky130_fd_pr__")?;
    if rest.starts_with("nfet_") || rest.starts_with("special_nfet_") {
        Some(Kind::N)
    } else if rest.starts_with("pfet_") || rest.starts_with("special_pfet_") {
        Some(Kind::P)
    } else {
        None
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    /// drain, gate, source, bulk
    pub nodes: [String; 4],
    pub model: String,
    pub kind: Kind,
    /// Width and length in the kit's scaled units (um).
    pub w: f64,
    pub l: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub comments: Vec<String>,
    pub devices: Vec<Device>,
}

fn fmt_um(v: f64) -> String {
    // Six decimals of a micron: exact for every ratio used here and stable.
    let s = format!("{v:.6}");
    let s = s.trim_end_matches('0');
    s.trim_end_matches('.').to_string()
}

impl Netlist {
    pub fn read(path: &Path) -> Result<Netlist, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read netlist {}: {e}", path.display()))?;
        Netlist::parse(&text, &path.display().to_string())
    }

    /// Parse one `.subckt ... .ends` of X-device lines.
    pub fn parse(text: &str, label: &str) -> Result<Netlist, String> {
        let mut name = None;
        let mut ports = Vec::new();
        let mut comments = Vec::new();
        let mut devices = Vec::new();
        let mut ended = false;
        for (ln, raw) in text.lines().enumerate() {
            let line = raw.trim();
            let at = || format!("{label}:{}", ln + 1);
            if line.is_empty() {
                continue;
            }
            if line.starts_with('*') {
                if name.is_none() {
                    comments.push(raw.to_string());
                }
                continue;
            }
            if ended {
                return Err(format!("{}: text after .ends: '{line}'", at()));
            }
            let toks: Vec<&str> = line.split_whitespace().collect();
            let head = toks[0].to_ascii_lowercase();
            if head == ".subckt" {
                if name.is_some() {
                    return Err(format!("{}: a second .subckt (one netlist per file)", at()));
                }
                if toks.len() < 3 {
                    return Err(format!("{}: .subckt needs a name and ports", at()));
                }
                name = Some(toks[1].to_string());
                ports = toks[2..].iter().map(|s| s.to_string()).collect();
            } else if head == ".ends" {
                if name.is_none() {
                    return Err(format!("{}: .ends before .subckt", at()));
                }
                ended = true;
            } else if head.starts_with('x') {
                if name.is_none() {
                    return Err(format!("{}: device outside a .subckt", at()));
                }
                if toks.len() < 8 {
                    return Err(format!("{}: device line needs d g s b model w= l=: '{line}'", at()));
                }
                let model = toks[5].to_string();
                // Any sky130_fd_pr FET: the type is in its name. Whether the
                // kit defines it is the model subset's check, which names the
                // device (src/deck/models.rs).
                let kind = match kind_of(&model) {
                    Some(k) => k,
                    None => return Err(format!("{}: model '{model}' is not a sky130_fd_pr__nfet_* or sky130_fd_pr__pfet_* device", at())),
                };
                let mut w = None;
                let mut l = None;
                for t in &toks[6..] {
                    let (k, v) = t.split_once('=').ok_or_else(|| format!("{}: parameter '{t}' is not key=value", at()))?;
                    let val: f64 = v.parse().map_err(|_| format!("{}: {k}='{v}' is not a number in um", at()))?;
                    if !(val.is_finite() && val > 0.0) {
                        return Err(format!("{}: {k}={v} must be positive", at()));
                    }
                    match k.to_ascii_lowercase().as_str() {
                        "w" => w = Some(val),
                        "l" => l = Some(val),
                        other => return Err(format!("{}: unexpected parameter '{other}'", at())),
                    }
                }
                let (Some(w), Some(l)) = (w, l) else {
                    return Err(format!("{}: device needs both w= and l=", at()));
                };
                devices.push(Device {
                    name: toks[0].to_string(),
                    nodes: [toks[1].into(), toks[2].into(), toks[3].into(), toks[4].into()],
                    model,
                    kind,
                    w,
                    l,
                });
            } else {
                return Err(format!("{}: unexpected line '{line}'", at()));
            }
        }
        let name = name.ok_or_else(|| format!("{label}: no .subckt"))?;
        if !ended {
            return Err(format!("{label}: .subckt {name} has no .ends"));
        }
        if devices.is_empty() {
            return Err(format!("{label}: .subckt {name} has no devices"));
        }
        for d in &devices {
            for n in &d.nodes {
                if n.is_empty() {
                    return Err(format!("{label}: device {} has an empty node", d.name));
                }
            }
        }
        Ok(Netlist { name, ports, comments, devices })
    }

    /// Every device of a type scaled by that type's L and W ratio.
    pub fn scaled(&self, p: &Physical) -> Netlist {
        let mut n = self.clone();
        for d in &mut n.devices {
            let (lr, wr) = match d.kind {
                Kind::N => (p.l_ratio_n, p.w_ratio_n),
                Kind::P => (p.l_ratio_p, p.w_ratio_p),
            };
            d.w *= wr;
            d.l *= lr;
        }
        n
    }

    /// A copy with every device of model `from` changed to model `to`
    /// (same type, nodes, W and L), and a comment line that says so. An
    /// error if no device uses `from` or the two models differ in type: a
    /// substitution that changes nothing or flips a device is not the one
    /// asked for.
    pub fn with_model(&self, from: &str, to: &str) -> Result<Netlist, String> {
        if kind_of(from).is_none() || kind_of(from) != kind_of(to) {
            return Err(format!("netlist {}: cannot put {to} in place of {from}: not two sky130_fd_pr FETs of one type", self.name));
        }
        let mut n = self.clone();
        let mut changed = 0;
        for d in n.devices.iter_mut().filter(|d| d.model == from) {
            d.model = to.to_string();
            changed += 1;
        }
        if changed == 0 {
            return Err(format!("netlist {}: no device uses {from}", self.name));
        }
        n.comments.push(format!("* Built at run time by irsmith: {changed} device(s) {from} -> {to}; W, L and nodes unchanged."));
        Ok(n)
    }

    pub fn text(&self) -> String {
        let mut s = String::new();
        for c in &self.comments {
            s.push_str(c);
            s.push('\n');
        }
        s.push_str(&format!(".subckt {} {}\n", self.name, self.ports.join(" ")));
        for d in &self.devices {
            s.push_str(&format!(
                "{} {} {} {} {} {} w={} l={}\n",
                d.name,
                d.nodes[0],
                d.nodes[1],
                d.nodes[2],
                d.nodes[3],
                d.model,
                fmt_um(d.w),
                fmt_um(d.l)
            ));
        }
        s.push_str(&format!(".ends {}\n", self.name));
        s
    }
}

/// A width or length in um as a whole number of 0.1 nm: the rounding under
/// which both comparisons with the kit cell (sizes here, connectivity in
/// src/deck/connectivity.rs) call two sizes the same, so that the decimal
/// noise of the kit's 650000u / 1e6 and our 0.65 does not count.
pub(crate) fn size_key(um: f64) -> i64 {
    (um * 1e4).round() as i64
}

/// `650000u` -> 0.65 (the kit scales by 1e-6 twice: the u suffix and .option scale).
/// Divided, not multiplied by 1e-6: 650000 / 1e6 is the double nearest 0.65.
fn parse_kit_num(v: &str) -> Option<f64> {
    if let Some(x) = v.strip_suffix('u') {
        x.parse::<f64>().ok().map(|x| x / 1e6)
    } else {
        v.parse().ok()
    }
}

/// The PMOS model of the kit's sky130_fd_sc_hd cells and the one the
/// specification names (item 1) and our netlists use in its place.
pub const KIT_PFET_HVT: &str = "sky130_fd_pr__pfet_01v8_hvt";

/// The kit's own transistor netlist of `kit_cell`, read from the text of its
/// sky130_fd_sc_hd.spice, as a Netlist named `name` (our subcircuit name, so
/// that a deck instantiates it as it does ours). Device names, node names
/// (a_113_47# and the like), order and sizes are the kit's: w=650000u under
/// the kit's .option scale=1.0u is 0.65 um, our netlists' unit. The only
/// change is the PMOS model: sky130_fd_pr__pfet_01v8_hvt becomes
/// sky130_fd_pr__pfet_01v8, as the specification names it. Every line of
/// the subcircuit must be read: a continuation line, a parameter other than
/// w and l, or a device that is not a sky130_fd_pr FET is an error naming it.
pub fn kit_netlist(kit_spice: &str, kit_cell: &str, name: &str) -> Result<Netlist, String> {
    let mut lines = kit_spice.lines().enumerate().skip_while(|(_, l)| {
        let t: Vec<&str> = l.split_whitespace().take(2).collect();
        !(t.len() == 2 && t[0].eq_ignore_ascii_case(".subckt") && t[1] == kit_cell)
    });
    let (_, head) = lines.next().ok_or_else(|| format!("kit netlist has no .subckt {kit_cell}"))?;
    let ports: Vec<String> = head.split_whitespace().skip(2).map(|s| s.to_string()).collect();
    let mut devices = Vec::new();
    let mut ended = false;
    for (ln, raw) in lines {
        let line = raw.trim();
        let at = || format!("kit {kit_cell} (line {} of its spice file)", ln + 1);
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let t: Vec<&str> = line.split_whitespace().collect();
        if t[0].eq_ignore_ascii_case(".ends") {
            ended = true;
            break;
        }
        if !t[0].starts_with(['X', 'x']) || t.len() < 8 {
            return Err(format!("{}: cannot read '{line}' as a device line (X d g s b model w= l=)", at()));
        }
        let model = if t[5] == KIT_PFET_HVT { PFET.to_string() } else { t[5].to_string() };
        let kind = kind_of(&model).ok_or_else(|| format!("{}: model '{}' is not a sky130_fd_pr FET", at(), t[5]))?;
        let (mut w, mut l) = (None, None);
        for p in &t[6..] {
            let (k, v) = p.split_once('=').ok_or_else(|| format!("{}: parameter '{p}' is not key=value", at()))?;
            let v = parse_kit_num(v).filter(|v| v.is_finite() && *v > 0.0).ok_or_else(|| format!("{}: cannot read '{p}' as a positive size", at()))?;
            match k {
                "w" => w = Some(v),
                "l" => l = Some(v),
                other => return Err(format!("{}: parameter '{other}' is not w or l", at())),
            }
        }
        let (Some(w), Some(l)) = (w, l) else {
            return Err(format!("{}: device {} needs both w= and l=", at(), t[0]));
        };
        devices.push(Device { name: t[0].to_string(), nodes: [t[1].into(), t[2].into(), t[3].into(), t[4].into()], model, kind, w, l });
    }
    if !ended {
        return Err(format!("kit .subckt {kit_cell} has no .ends"));
    }
    if devices.is_empty() {
        return Err(format!("kit .subckt {kit_cell} has no devices"));
    }
    let comments = vec![format!("* {name}: the kit's own {kit_cell}, read from its sky130_fd_sc_hd.spice; {KIT_PFET_HVT} replaced by {PFET}")];
    Ok(Netlist { name: name.to_string(), ports, comments, devices })
}

/// The kit cell as our netlist draws it where the description says it
/// deviates (cells::CellDef::min_width): sky130_fd_pr__special_nfet_01v8
/// becomes sky130_fd_pr__nfet_01v8 (the model the specification names), and
/// a device narrower than `min_width` is drawn at it (nfet_01v8 and
/// pfet_01v8 have no model bin below W = 0.42 um at L = 0.15 um). Without a
/// `min_width` the kit netlist is returned as `kit_netlist` reads it.
pub fn kit_netlist_as_drawn(kit_spice: &str, kit_cell: &str, name: &str, min_width: Option<f64>) -> Result<Netlist, String> {
    let mut n = kit_netlist(kit_spice, kit_cell, name)?;
    let Some(wmin) = min_width else { return Ok(n) };
    for d in &mut n.devices {
        if d.model == SPECIAL_NFET {
            d.model = NFET.to_string();
        }
        if d.w < wmin {
            d.w = wmin;
        }
    }
    n.comments.push(format!("* drawn as our netlist draws it: {SPECIAL_NFET} as {NFET}, every W below {wmin} um at {wmin} um"));
    Ok(n)
}

/// The kit's NMOS of some tri-state stages (dlxtp_1).
pub const SPECIAL_NFET: &str = "sky130_fd_pr__special_nfet_01v8";

/// Compare our netlist with the kit cell, given as the ports and devices
/// of its netlist as `kit_netlist` reads it: same ports, and the same
/// multiset of (type, gate pin, W, L) -- the finger count is the number of
/// devices. A gate on an internal node (the next stage of a two-stage cell
/// such as xnor2_1) counts as "an internal node" whatever its name:
/// internal names are ours to choose, and which internal node it is is the
/// connectivity comparison's question (src/deck/connectivity.rs).
/// Returns each difference found; empty means the sizes match.
pub fn compare_with_kit(ours: &Netlist, kit_ports: &[String], kit: &[Device]) -> Vec<String> {
    let mut diffs = Vec::new();
    if ours.ports != kit_ports {
        diffs.push(format!("ports {:?} differ from the kit's {:?}", ours.ports, kit_ports));
    }
    let gate = |g: &str, ports: &[String]| if ports.iter().any(|p| p == g) { g.to_string() } else { "(internal node)".to_string() };
    let key = |d: &Device, ports: &[String]| (d.kind, gate(&d.nodes[1], ports), size_key(d.w), size_key(d.l));
    let mut a: Vec<_> = ours.devices.iter().map(|d| key(d, &ours.ports)).collect();
    let mut b: Vec<_> = kit.iter().map(|d| key(d, kit_ports)).collect();
    a.sort();
    b.sort();
    if a != b {
        for d in &ours.devices {
            if !b.contains(&key(d, &ours.ports)) {
                diffs.push(format!("device {} ({:?}, gate {}, W={} L={}) has no kit device of that size", d.name, d.kind, d.nodes[1], d.w, d.l));
            }
        }
        if a.len() != b.len() {
            diffs.push(format!("{} devices, the kit cell has {}", a.len(), b.len()));
        }
        if diffs.is_empty() {
            diffs.push("device counts per (type, gate, W, L) differ from the kit's".into());
        }
    }
    diffs
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::point::Coded;

    const INV: &str = "* c\n.subckt inv A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n.ends inv\n";

    #[test]
    fn parses_and_renders_stably() {
        let n = Netlist::parse(INV, "inv").unwrap();
        assert_eq!(n.devices.len(), 2);
        let t = n.text();
        assert_eq!(Netlist::parse(&t, "again").unwrap(), n);
        assert_eq!(n.text(), t);
    }

    /// The kit gate's substitution on an inline netlist: the PMOS changes
    /// model and nothing else does; a model no device uses, or one of the
    /// other type, is an error.
    #[test]
    fn pfet_hvt_substitution_changes_the_pmos_model_only() {
        let n = Netlist::parse(INV, "inv").unwrap();
        let h = n.with_model(PFET, PFET_HVT).unwrap();
        assert_eq!(h.devices[0], n.devices[0], "the NMOS is untouched");
        assert_eq!(h.devices[1].model, "sky130_fd_pr__pfet_01v8_hvt");
        assert_eq!(h.devices[1].kind, Kind::P);
        assert_eq!((h.devices[1].w, h.devices[1].l, &h.devices[1].nodes), (1.0, 0.15, &n.devices[1].nodes));
        let t = h.text();
        assert!(t.contains("X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"), "{t}");
        assert!(t.lines().filter(|l| l.starts_with('X')).all(|l| !l.contains("sky130_fd_pr__pfet_01v8 ")), "no pfet_01v8 device left: {t}");
        assert!(t.contains("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"));
        assert_eq!(Netlist::parse(&t, "hvt").unwrap().devices, h.devices, "the copy reads back");
        assert!(h.with_model(PFET, PFET_HVT).unwrap_err().contains("no device uses"), "nothing left to change");
        assert!(n.with_model(PFET, NFET).is_err(), "a PMOS never becomes an NMOS");
        assert!(n.with_model("sky130_fd_pr__res_nokit", PFET_HVT).is_err());
    }

    #[test]
    fn scales_by_type() {
        let n = Netlist::parse(INV, "inv").unwrap();
        let p = Coded([0.0, 0.0, 1.0, -1.0, -1.0, 1.0]).to_physical();
        let s = n.scaled(&p);
        assert!((s.devices[0].l - 0.15).abs() < 1e-12, "N L ratio 1.00");
        assert!((s.devices[0].w - 0.715).abs() < 1e-12, "N W ratio 1.10");
        assert!((s.devices[1].l - 0.165).abs() < 1e-12, "P L ratio 1.10");
        assert!((s.devices[1].w - 0.9).abs() < 1e-12, "P W ratio 0.90");
        assert!(s.text().contains("w=0.715 l=0.15"));
    }

    #[test]
    fn garbled_netlists_are_errors_naming_the_line() {
        for (bad, what) in [
            (INV.replace("w=0.65", "w=abc"), "inv:3"),
            (INV.replace(".ends inv\n", ""), "no .ends"),
            (INV.replace("sky130_fd_pr__nfet_01v8", "nmos_x"), "model 'nmos_x'"),
            (INV.replace(" l=0.15\nX1", " k=1\nX1"), "unexpected parameter"),
            (INV.replace(".subckt", ".sbckt"), "unexpected line"),
            ("".to_string(), "no .subckt"),
        ] {
            let e = Netlist::parse(&bad, "inv").unwrap_err();
            assert!(e.contains(what), "{e} should mention {what}");
        }
    }

    /// A kit cell as the kit's sky130_fd_sc_hd.spice writes one.
    const KIT_NAND2: &str = "* header\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n\n.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\nX1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\nX2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\n.ends\n";

    #[test]
    fn kit_cell_becomes_a_netlist_of_its_own_devices() {
        let n = kit_netlist(KIT_NAND2, "sky130_fd_sc_hd__nand2_1", "nand2_1").unwrap();
        assert_eq!(n.name, "nand2_1");
        assert_eq!(n.ports, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(n.devices.len(), 4, "the next cell's devices are not read");
        let names: Vec<&str> = n.devices.iter().map(|d| d.name.as_str()).collect();
        assert_eq!(names, ["X0", "X1", "X2", "X3"]);
        let x2 = &n.devices[2];
        assert_eq!(x2.nodes, ["VGND".to_string(), "B".into(), "a_113_47#".into(), "VNB".into()]);
        assert_eq!((x2.kind, x2.model.as_str(), x2.w, x2.l), (Kind::N, NFET, 0.65, 0.15));
        // 1e+06u under scale=1.0u is 1.0 um; the hvt PMOS becomes pfet_01v8.
        let x0 = &n.devices[0];
        assert_eq!((x0.kind, x0.model.as_str(), x0.w, x0.l), (Kind::P, PFET, 1.0, 0.15));
        let t = n.text();
        assert!(t.lines().filter(|l| l.starts_with('X')).all(|l| !l.contains("_hvt")) && t.contains("X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"), "{t}");
        assert_eq!(Netlist::parse(&t, "again").unwrap(), n, "renders as a netlist our parser reads back");
        // The same sizes as a netlist of ours sized like it (its own
        // internal node name), by the netlists gate's comparison.
        let ours = ".subckt nand2_1 A B VGND VNB VPB VPWR Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nX1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nX2 VGND B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX3 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n";
        assert!(compare_with_kit(&Netlist::parse(ours, "nand2_1").unwrap(), &n.ports, &n.devices).is_empty());
        // A doubled length in the kit text shows in the netlist.
        let long = KIT_NAND2.replace("a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", "a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=300000u");
        assert_eq!(kit_netlist(&long, "sky130_fd_sc_hd__nand2_1", "nand2_1").unwrap().devices[2].l, 0.3);
    }

    #[test]
    fn unreadable_kit_cells_are_errors() {
        let c = "sky130_fd_sc_hd__nand2_1";
        for (bad, what) in [
            (KIT_NAND2.replace("l=150000u\nX3", "l=150000u nf=2\nX3"), "parameter 'nf'"),
            (KIT_NAND2.replace("X3 a_113_47#", "+ a_113_47#"), "cannot read"),
            (KIT_NAND2.replace("X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt", "X1 VPWR B Y VPB sky130_fd_pr__res_generic_po"), "not a sky130_fd_pr FET"),
            (KIT_NAND2.replace("w=1e+06u l=150000u\nX1", "w=abcu l=150000u\nX1"), "cannot read 'w=abcu'"),
            (KIT_NAND2.replace("w=650000u l=150000u\nX3", "l=150000u l=150000u\nX3"), "needs both"),
            (KIT_NAND2.trim_end().trim_end_matches(".ends").to_string(), "no .ends"),
        ] {
            let e = kit_netlist(&bad, c, "nand2_1").unwrap_err();
            assert!(e.contains(what), "{e} should mention {what}");
        }
        let e = kit_netlist(KIT_NAND2, "sky130_fd_sc_hd__nand2", "nand2_1").unwrap_err();
        assert!(e.contains("no .subckt sky130_fd_sc_hd__nand2"), "a name's prefix is not the cell: {e}");
    }

    #[test]
    fn kit_comparison_catches_a_doubled_length() {
        let kit = "x\n.subckt k A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n";
        let k = kit_netlist(kit, "k", "inv").unwrap();
        let (ports, devs) = (&k.ports, &k.devices);
        let n = Netlist::parse(INV, "inv").unwrap();
        assert!(compare_with_kit(&n, ports, devs).is_empty());
        let bad = Netlist::parse(&INV.replace("w=0.65 l=0.15", "w=0.65 l=0.30"), "inv").unwrap();
        let d = compare_with_kit(&bad, ports, devs);
        assert_eq!(d.len(), 1, "{d:?}");
        assert!(d[0].contains("L=0.3"));
        // Just past the 0.1 nm rounding of the comparison, above and below,
        // in W and in L; just inside passes.
        for (from, to, same) in [
            ("w=0.65 l=0.15", "w=0.6502 l=0.15", false),
            ("w=0.65 l=0.15", "w=0.6498 l=0.15", false),
            ("w=0.65 l=0.15", "w=0.65 l=0.1502", false),
            ("w=0.65 l=0.15", "w=0.65 l=0.1498", false),
            ("w=0.65 l=0.15", "w=0.65004 l=0.15", true),
        ] {
            let n = Netlist::parse(&INV.replace(from, to), "inv").unwrap();
            assert_eq!(compare_with_kit(&n, ports, devs).is_empty(), same, "{to}");
        }
        // A finger more or less, or a pin renamed.
        let extra = INV.replace(".ends inv", "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends inv");
        assert!(!compare_with_kit(&Netlist::parse(&extra, "inv").unwrap(), ports, devs).is_empty());
        let renamed = INV.replace("VPB VPWR Y", "VPB VPWR Z").replace("Y A", "Z A");
        assert!(!compare_with_kit(&Netlist::parse(&renamed, "inv").unwrap(), ports, devs).is_empty());
    }

    /// A gate on an internal node (a two-stage cell's second stage) is
    /// compared as "an internal node", whatever either side names it; a
    /// gate moved from that node to a pin is a difference.
    #[test]
    fn internal_gate_names_are_ours_to_choose() {
        let kit = "x\n.subckt k A VGND VNB VPB VPWR X\nX0 a_1# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX1 a_1# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\nX2 X a_1# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u\nX3 X a_1# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n.ends\n";
        let k = kit_netlist(kit, "k", "buf").unwrap();
        let (ports, devs) = (&k.ports, &k.devices);
        let buf = ".subckt buf A VGND VNB VPB VPWR X\nX0 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 m A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\nX2 X m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX3 X m VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n.ends buf\n";
        assert!(compare_with_kit(&Netlist::parse(buf, "buf").unwrap(), ports, devs).is_empty());
        let d = compare_with_kit(&Netlist::parse(&buf.replace("X2 X m", "X2 X A"), "buf").unwrap(), ports, devs);
        assert_eq!(d, ["device counts per (type, gate, W, L) differ from the kit's"], "two NMOS on A, one on the internal node: the kit has one and two");
    }
}
