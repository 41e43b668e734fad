//! The cell set, described as data: each cell is a small TOML file beside
//! its netlist under cells/ (Liberty name, the kit cell it is sized like,
//! pins with their directions in netlist order, the output's Liberty
//! function, its area). Adding a combinational cell needs a netlist and its
//! description, no Rust change. The function is parsed (function.rs) and its
//! truth table gives the leakage states (every input combination), every
//! sensitising side vector of each input with the arc's timing sense, and
//! the holding vectors under which an input toggles with the output held
//! (input-pin power).
pub mod function;

use function::Expr;
use serde::Deserialize;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

/// The power and ground pins every cell has, by the kit's names; the deck
/// ties them to its rails by these names.
pub const PG_PINS: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];
const PG_TYPES: [(&str, &str); 4] = [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")];

/// Where a cell's written area comes from.
#[derive(Clone, Debug, PartialEq)]
pub enum AreaSource {
    /// The SIZE of the kit cell's MACRO in the kit's LEF, read at run time.
    KitLef,
    /// A footprint given in the description (um^2), for a cell with no kit
    /// layout.
    Given(f64),
}

#[derive(Clone, Debug)]
pub struct CellDef {
    /// Our subcircuit and Liberty cell name.
    pub name: &'static str,
    /// The shipped sky130_fd_sc_hd cell it is sized like.
    pub kit_name: &'static str,
    /// Subcircuit pins in netlist order.
    pub ports: Vec<&'static str>,
    pub inputs: Vec<&'static str>,
    pub output: &'static str,
    /// Liberty function of the output, as written in the description.
    pub function: &'static str,
    pub expr: Expr,
    pub area: AreaSource,
    /// The description file it was read from.
    pub source: PathBuf,
    /// A latch's state, enable and data pins (Liberty's `latch` group);
    /// None for a combinational cell.
    pub latch: Option<Latch>,
    /// The width (um) at which the netlist draws every device the kit cell
    /// draws narrower (and special_nfet_01v8 as nfet_01v8): the models the
    /// specification names have no bin below W = 0.42 um at L = 0.15 um.
    /// None: every device as the kit's.
    pub min_width: Option<f64>,
    /// The training design its Eq. (1) fits take (crate::doe::design_points;
    /// `training_design` in the description, crate::doe::DEFAULT_DESIGN
    /// where it names none).
    pub design: &'static str,
}

/// A transparent latch as Liberty's `latch (state, state_n)` group has it:
/// the state follows `data_in` while `enable` is high and holds while it
/// is low. The output's function is the state variable.
#[derive(Clone, Debug, PartialEq)]
pub struct Latch {
    pub state: &'static str,
    pub state_n: &'static str,
    pub enable: &'static str,
    pub data_in: &'static str,
    /// The netlist nodes that hold the state and its inverse.
    pub node_state: &'static str,
    pub node_state_n: &'static str,
}

/// The kind of an arc as Liberty's timing_type has it, and how its deck
/// drives it.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ArcKind {
    /// A combinational arc: `when` and `sdf_cond` from its side vector.
    Combinational,
    /// A latch's data to output while the enable is high: combinational in
    /// Liberty, written without `when` as the transparent phase is its only
    /// sensitising condition (the deck holds the enable high).
    Transparent,
    /// A latch's enable rising: the output takes the data's value; Liberty
    /// timing_type rising_edge, non_unate.
    RisingEdge,
}

impl ArcKind {
    /// Liberty's timing_type.
    pub fn timing_type(self) -> &'static str {
        match self {
            ArcKind::Combinational | ArcKind::Transparent => "combinational",
            ArcKind::RisingEdge => "rising_edge",
        }
    }
}

/// One sensitising arc: `pin` toggles with the other inputs at `sides`, and
/// the output follows it (positive) or its inverse (negative).
#[derive(Clone, Debug, PartialEq)]
pub struct ArcSpec {
    pub pin: &'static str,
    /// Every other input and its value, in the cell's input order.
    pub sides: Vec<(&'static str, bool)>,
    pub sense: Sense,
    pub kind: ArcKind,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sense {
    Positive,
    Negative,
    /// Either output edge follows the same input edge (a latch's enable).
    NonUnate,
}

impl Sense {
    /// The settled output (in units of VDD) after the arc's input rose and
    /// after it fell: a negative-unate arc's output is low then high, a
    /// positive one's high then low; a latch's rising_edge arc (the data
    /// high) leaves the output high after the enable rose and holds it
    /// there after the enable fell.
    pub fn settled_levels(self) -> (f64, f64) {
        match self {
            Sense::Negative => (0.0, 1.0),
            Sense::Positive => (1.0, 0.0),
            Sense::NonUnate => (1.0, 1.0),
        }
    }
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// One holding vector: `pin` toggles with the other inputs at `sides` and
/// the output stays at `out`.
#[derive(Clone, Debug, PartialEq)]
pub struct HoldSpec {
    pub pin: &'static str,
    pub sides: Vec<(&'static str, bool)>,
    pub out: bool,
    /// A latch's stored state through the edges (the held output); part of
    /// the `when` ("!GATE&Q"). None for a combinational cell.
    pub stored: Option<bool>,
}

/// Every vector of `n` inputs, in binary order with the first input as the
/// most significant bit: the one order of the leakage states, of the side
/// vectors of each arc and holding vector, and of the netlists gate's
/// switch-level vectors (the Liberty output's group order follows it).
pub fn binary_vectors(n: usize) -> Vec<Vec<bool>> {
    (0..(1usize << n)).map(|k| (0..n).map(|i| (k >> (n - 1 - i)) & 1 == 1).collect()).collect()
}

/// The Liberty `when` of a side vector: "A1&!A2"; None with no side input.
pub fn when_of(sides: &[(&str, bool)]) -> Option<String> {
    if sides.is_empty() {
        return None;
    }
    Some(sides.iter().map(|(p, b)| if *b { p.to_string() } else { format!("!{p}") }).collect::<Vec<_>>().join("&"))
}

/// The same condition in SDF's syntax, for `sdf_cond`: "A1 == 1'b1 && A2 == 1'b0".
pub fn sdf_cond_of(sides: &[(&str, bool)]) -> Option<String> {
    if sides.is_empty() {
        return None;
    }
    Some(sides.iter().map(|(p, b)| format!("{p} == 1'b{}", u8::from(*b))).collect::<Vec<_>>().join(" && "))
}

/// The name an arc or holding vector goes by in verdicts, reports and
/// model files: "B1" alone, or "B1 when A1&!A2".
pub fn label_of(pin: &str, sides: &[(&str, bool)]) -> String {
    label_with_when(pin, &when_of(sides))
}

/// The same name from a pin and its `when` (as results and models keep it).
pub fn label_with_when(pin: &str, when: &Option<String>) -> String {
    match when {
        None => pin.to_string(),
        Some(w) => format!("{pin} when {w}"),
    }
}

/// The deck's record prefix of an arc or holding vector: the pin, then the
/// side values as bits in input order ("B1_11"); the pin alone with no side.
pub fn record_id(pin: &str, sides: &[(&str, bool)]) -> String {
    if sides.is_empty() {
        return pin.to_string();
    }
    format!("{pin}_{}", sides.iter().map(|(_, b)| if *b { '1' } else { '0' }).collect::<String>())
}

impl ArcSpec {
    /// The Liberty `when`: the side vector of a combinational arc; none for
    /// a latch's arcs (the kit writes them without).
    pub fn when(&self) -> Option<String> {
        match self.kind {
            ArcKind::Combinational => when_of(&self.sides),
            ArcKind::Transparent | ArcKind::RisingEdge => None,
        }
    }
    pub fn sdf_cond(&self) -> Option<String> {
        match self.kind {
            ArcKind::Combinational => sdf_cond_of(&self.sides),
            ArcKind::Transparent | ArcKind::RisingEdge => None,
        }
    }
    /// The arc's name: its pin and its Liberty `when`, as results, models
    /// and written groups name it (a latch's D arc is "D": its side GATE=1
    /// is no `when`).
    pub fn label(&self) -> String {
        label_with_when(self.pin, &self.when())
    }
    /// The arc with the side vector its deck holds ("D when GATE" for the
    /// latch's D arc), as the arc decks' comments name it: the same as
    /// label() for a combinational arc.
    pub fn deck_label(&self) -> String {
        label_of(self.pin, &self.sides)
    }
    pub fn id(&self) -> String {
        record_id(self.pin, &self.sides)
    }
}

impl HoldSpec {
    pub fn when(&self) -> Option<String> {
        let w = when_of(&self.sides);
        match (self.stored, w) {
            (None, w) => w,
            (Some(q), Some(w)) => Some(format!("{w}&{}Q", if q { "" } else { "!" })),
            (Some(q), None) => Some(format!("{}Q", if q { "" } else { "!" })),
        }
    }
    pub fn label(&self) -> String {
        label_with_when(self.pin, &self.when())
    }
    pub fn id(&self) -> String {
        match self.stored {
            None => record_id(self.pin, &self.sides),
            Some(q) => format!("{}_q{}", record_id(self.pin, &self.sides), u8::from(q)),
        }
    }
}

// ---- the description files

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellFile {
    name: String,
    kit_cell: String,
    /// "kit_lef", or a number (um^2).
    area: toml::Value,
    pins: Vec<PinFile>,
    #[serde(default)]
    latch: Option<LatchFile>,
    #[serde(default)]
    min_width: Option<f64>,
    #[serde(default)]
    training_design: Option<String>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct LatchFile {
    state: [String; 2],
    enable: String,
    data_in: String,
    node_state: String,
    node_state_n: String,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PinFile {
    name: String,
    direction: String,
    #[serde(default)]
    function: Option<String>,
}

fn leak(s: String) -> &'static str {
    Box::leak(s.into_boxed_str())
}

impl CellDef {
    /// Read one description; every inconsistency is an error naming the file.
    pub fn from_toml(text: &str, source: &Path) -> Result<CellDef, String> {
        let at = source.display();
        let f: CellFile = toml::from_str(text).map_err(|e| format!("{at}: {e}"))?;
        let mut ports = Vec::new();
        let mut inputs = Vec::new();
        let mut output = None;
        for p in &f.pins {
            if ports.contains(&p.name.as_str()) {
                return Err(format!("{at}: pin {} is listed twice", p.name));
            }
            match p.direction.as_str() {
                "input" => inputs.push(leak(p.name.clone())),
                "output" => {
                    let fun = p.function.clone().ok_or_else(|| format!("{at}: output pin {} has no function", p.name))?;
                    if output.replace((leak(p.name.clone()), fun)).is_some() {
                        return Err(format!("{at}: more than one output pin (only single-output combinational cells are described as data)"));
                    }
                }
                d => {
                    let want = PG_TYPES.iter().find(|(n, _)| *n == p.name).map(|(_, t)| *t);
                    if want != Some(d) {
                        return Err(format!(
                            "{at}: pin {} has direction '{d}': a signal pin is input or output, and the power pins are VGND primary_ground, VNB pwell, VPB nwell, VPWR primary_power",
                            p.name
                        ));
                    }
                }
            }
            if p.function.is_some() && p.direction != "output" {
                return Err(format!("{at}: pin {} has a function but is not an output", p.name));
            }
            ports.push(leak(p.name.clone()));
        }
        for pg in PG_PINS {
            if !ports.contains(&pg) {
                return Err(format!("{at}: power pin {pg} is missing"));
            }
        }
        let (output, function) = output.ok_or_else(|| format!("{at}: no output pin"))?;
        if inputs.is_empty() {
            return Err(format!("{at}: no input pin"));
        }
        let expr = Expr::parse(&function).map_err(|e| format!("{at}: pin {output}: {e}"))?;
        let vars = expr.vars();
        let latch = match f.latch {
            None => None,
            Some(l) => {
                let known = |p: &str| inputs.iter().find(|i| **i == p).copied();
                let enable = known(&l.enable).ok_or_else(|| format!("{at}: the latch's enable {} is not an input pin", l.enable))?;
                let data_in = known(&l.data_in).ok_or_else(|| format!("{at}: the latch's data_in {} is not an input pin", l.data_in))?;
                if enable == data_in || inputs.len() != 2 {
                    return Err(format!("{at}: a latch is described with two inputs, its enable and its data_in, each once"));
                }
                if expr != Expr::Var(l.state[0].clone()) {
                    return Err(format!("{at}: the function of {output} is {function}; a latch's output is its state variable {}", l.state[0]));
                }
                let [state, state_n] = l.state;
                Some(Latch { state: leak(state), state_n: leak(state_n), enable, data_in, node_state: leak(l.node_state), node_state_n: leak(l.node_state_n) })
            }
        };
        if latch.is_none() {
            if let Some(v) = vars.iter().find(|v| !inputs.contains(&v.as_str())) {
                return Err(format!("{at}: the function of {output} reads {v}, which is not an input pin"));
            }
            if let Some(i) = inputs.iter().find(|i| !vars.iter().any(|v| v == *i)) {
                return Err(format!("{at}: input pin {i} does not appear in the function of {output} (it would have no arc)"));
            }
        }
        if let Some(w) = f.min_width {
            if !(w.is_finite() && w > 0.0) {
                return Err(format!("{at}: min_width {w} is not a positive width in um"));
            }
        }
        let area = match &f.area {
            toml::Value::String(s) if s == "kit_lef" => AreaSource::KitLef,
            toml::Value::Float(a) if *a > 0.0 => AreaSource::Given(*a),
            toml::Value::Integer(a) if *a > 0 => AreaSource::Given(*a as f64),
            other => return Err(format!("{at}: area {other} is neither \"kit_lef\" nor a positive number of um^2")),
        };
        let stem = source.file_stem().map(|s| s.to_string_lossy().to_string()).unwrap_or_default();
        if stem != f.name {
            return Err(format!("{at}: describes cell {} but is named {stem}.toml", f.name));
        }
        let design = f.training_design.unwrap_or_else(|| crate::doe::DEFAULT_DESIGN.to_string());
        crate::doe::design_points(&design).map_err(|e| format!("{at}: {e}"))?;
        let def = CellDef { name: leak(f.name), kit_name: leak(f.kit_cell), ports, inputs, output, function: leak(function), expr, area, source: source.to_path_buf(), latch, min_width: f.min_width, design: leak(design) };
        if def.arcs().is_empty() {
            return Err(format!("{at}: the function has no sensitising arc"));
        }
        Ok(def)
    }

    /// Evaluate the output for one input vector (same order as `inputs`).
    pub fn eval(&self, v: &[bool]) -> bool {
        assert_eq!(v.len(), self.inputs.len(), "one value per input of {}", self.name);
        assert!(self.latch.is_none(), "{} is a latch: its output is not a function of its inputs (use transparent())", self.name);
        let val = |p: &str| self.inputs.iter().position(|q| *q == p).map(|k| v[k]);
        self.expr.eval(&val).expect("the function reads only the cell's inputs (checked on reading)")
    }

    /// The output with `pin` at `at` and the others at `sides`.
    fn eval_with(&self, pin: &str, at: bool, sides: &[(&'static str, bool)]) -> bool {
        let v: Vec<bool> = self.inputs.iter().map(|p| if *p == pin { at } else { sides.iter().find(|(s, _)| s == p).expect("every side").1 }).collect();
        self.eval(&v)
    }

    /// Every assignment of the inputs other than `pin`, in binary order with
    /// the first of them as the most significant bit.
    fn side_vectors(&self, pin: &str) -> Vec<Vec<(&'static str, bool)>> {
        let others: Vec<&'static str> = self.inputs.iter().copied().filter(|p| *p != pin).collect();
        binary_vectors(others.len()).into_iter().map(|v| others.iter().copied().zip(v).collect()).collect()
    }

    /// Every sensitising arc, by input in input order, then side vectors in
    /// binary order.
    pub fn arcs(&self) -> Vec<ArcSpec> {
        if let Some(l) = &self.latch {
            // D->Q while GATE is high, then GATE->Q on GATE's rise.
            return vec![
                ArcSpec { pin: l.data_in, sides: vec![(l.enable, true)], sense: Sense::Positive, kind: ArcKind::Transparent },
                ArcSpec { pin: l.enable, sides: vec![], sense: Sense::NonUnate, kind: ArcKind::RisingEdge },
            ];
        }
        let mut out = Vec::new();
        for pin in &self.inputs {
            for sides in self.side_vectors(pin) {
                let (lo, hi) = (self.eval_with(pin, false, &sides), self.eval_with(pin, true, &sides));
                if lo != hi {
                    out.push(ArcSpec { pin, sides, sense: if hi { Sense::Positive } else { Sense::Negative }, kind: ArcKind::Combinational });
                }
            }
        }
        out
    }

    /// Every holding vector: an input toggling with the output held.
    pub fn holds(&self) -> Vec<HoldSpec> {
        if let Some(l) = &self.latch {
            // The data pin toggling with the latch closed (the hidden power),
            // and the enable toggling with the data equal to the state (the
            // output holds through both of its edges), each at either state.
            let mut out = Vec::new();
            for q in [false, true] {
                out.push(HoldSpec { pin: l.data_in, sides: vec![(l.enable, false)], out: q, stored: Some(q) });
            }
            for q in [false, true] {
                out.push(HoldSpec { pin: l.enable, sides: vec![(l.data_in, q)], out: q, stored: Some(q) });
            }
            return out;
        }
        let mut out = Vec::new();
        for pin in &self.inputs {
            for sides in self.side_vectors(pin) {
                let (lo, hi) = (self.eval_with(pin, false, &sides), self.eval_with(pin, true, &sides));
                if lo == hi {
                    out.push(HoldSpec { pin, sides, out: lo, stored: None });
                }
            }
        }
        out
    }

    /// The arc of this label ("B1 when A1&!A2").
    pub fn arc(&self, label: &str) -> Option<ArcSpec> {
        self.arcs().into_iter().find(|a| a.label() == label)
    }

    /// The written area (um^2): the SIZE of the kit cell's MACRO in the
    /// kit's LEF, read in place, or the footprint the description gives.
    pub fn area_um2(&self, kit: &crate::deck::Kit) -> Result<f64, String> {
        match self.area {
            AreaSource::Given(a) => Ok(a),
            AreaSource::KitLef => {
                let text = std::fs::read_to_string(&kit.lef).map_err(|e| format!("cell {}: cannot read the kit's LEF {}: {e}", self.name, kit.lef.display()))?;
                crate::deck::lef::lef_area(&text, self.kit_name).map_err(|e| format!("cell {}: {e}", self.name))
            }
        }
    }

    /// The netlist under project root `root`: cells/<name>.spice, beside
    /// the description (the CLI reads the cell set from the same root).
    pub fn netlist_path(&self, root: &Path) -> PathBuf {
        root.join("cells").join(format!("{}.spice", self.name))
    }

    /// Every input combination as a Liberty `when` string, in binary order
    /// with the first input as the most significant bit.
    pub fn leakage_states(&self) -> Vec<(Vec<bool>, String)> {
        if let Some(l) = &self.latch {
            return self.latch_states(l).into_iter().map(|(d, g, q)| (vec![d, g], format!("{}{}&{}{}&{}{}", if d { "" } else { "!" }, l.data_in, if g { "" } else { "!" }, l.enable, if q { "" } else { "!" }, self.output))).collect();
        }
        binary_vectors(self.inputs.len())
            .into_iter()
            .map(|v| {
                let sides: Vec<(&str, bool)> = self.inputs.iter().copied().zip(v.iter().copied()).collect();
                (v, when_of(&sides).expect("a cell has inputs"))
            })
            .collect()
    }
}

impl CellDef {
    /// A latch's consistent states (data_in, enable, stored state): every
    /// combination but those where the enable is high and the state differs
    /// from the data (the latch is transparent). Binary order of (data_in,
    /// enable, state).
    pub fn latch_states(&self, _l: &Latch) -> Vec<(bool, bool, bool)> {
        let mut out = Vec::new();
        for v in binary_vectors(3) {
            let (d, g, q) = (v[0], v[1], v[2]);
            if !g || q == d {
                out.push((d, g, q));
            }
        }
        out
    }

    /// The output of a latch's leakage state k, or of a combinational
    /// cell's input vector k: the level the state must show.
    pub fn state_output(&self, k: usize) -> bool {
        match &self.latch {
            Some(l) => self.latch_states(l)[k].2,
            None => self.eval(&self.leakage_states()[k].0),
        }
    }

    /// The output of a latch with the enable high (Q follows the data);
    /// None with it low. A combinational cell's output for the vector.
    pub fn transparent(&self, v: &[bool]) -> Option<bool> {
        match &self.latch {
            None => Some(self.eval(v)),
            Some(l) => {
                let at = |p: &str| self.inputs.iter().position(|i| *i == p).map(|k| v[k]).expect("latch pins are inputs");
                if at(l.enable) {
                    Some(at(l.data_in))
                } else {
                    None
                }
            }
        }
    }
}

/// Read every cells/*.toml under `dir`, sorted by cell name.
pub fn load_dir(dir: &Path) -> Result<Vec<CellDef>, String> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(dir)
        .map_err(|e| format!("cannot read the cell folder {}: {e}", dir.display()))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .collect();
    files.sort();
    let mut cells = Vec::new();
    for f in files {
        let text = std::fs::read_to_string(&f).map_err(|e| format!("cannot read {}: {e}", f.display()))?;
        let c = CellDef::from_toml(&text, &f)?;
        let spice = c.source.with_extension("spice");
        if !spice.is_file() {
            return Err(format!("{}: no netlist {} beside it", f.display(), spice.display()));
        }
        cells.push(c);
    }
    if cells.is_empty() {
        return Err(format!("no cell description (*.toml) in {}", dir.display()));
    }
    Ok(cells)
}

static CATALOG: OnceLock<&'static [CellDef]> = OnceLock::new();

/// Read the cell set of project root `root` (its cells/ folder) once, for
/// the whole run. Called by the CLI before anything else; a second call
/// with another root is an error.
pub fn init(root: &Path) -> Result<(), String> {
    let dir = root.join("cells");
    if let Some(c) = CATALOG.get() {
        let same = c.first().is_some_and(|d| d.source.parent() == Some(dir.as_path()));
        return if same { Ok(()) } else { Err(format!("the cell set is already read from another folder than {}", dir.display())) };
    }
    let cells = load_dir(&dir)?;
    let _ = CATALOG.set(Box::leak(cells.into_boxed_slice()));
    Ok(())
}

/// Every cell of the run. Without `init` (unit tests), the project's own
/// cells/ folder.
pub fn all() -> &'static [CellDef] {
    CATALOG.get_or_init(|| {
        let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells");
        Box::leak(load_dir(&dir).unwrap_or_else(|e| panic!("{e}")).into_boxed_slice())
    })
}

pub fn find(name: &str) -> Option<&'static CellDef> {
    all().iter().find(|c| c.name == name)
}

/// The names of every cell, for messages.
pub fn names() -> String {
    all().iter().map(|c| c.name).collect::<Vec<_>>().join(", ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn def(text: &str) -> Result<CellDef, String> {
        CellDef::from_toml(text, Path::new("/x/t.toml"))
    }

    const PG: &str = r#"{ name = "VGND", direction = "primary_ground" }, { name = "VNB", direction = "pwell" }, { name = "VPB", direction = "nwell" }, { name = "VPWR", direction = "primary_power" }"#;

    fn described(function: &str, inputs: &[&str]) -> String {
        let ins: Vec<String> = inputs.iter().map(|p| format!(r#"{{ name = "{p}", direction = "input" }}"#)).collect();
        format!("name = \"t\"\nkit_cell = \"k\"\narea = 1.5\npins = [ {}, {PG}, {{ name = \"Y\", direction = \"output\", function = \"{function}\" }} ]\n", ins.join(", "))
    }

    #[test]
    fn leakage_states_cover_every_combination() {
        let c = find("nand3_1").unwrap();
        let s = c.leakage_states();
        assert_eq!(s.len(), 8);
        assert_eq!(s[0].1, "!A&!B&!C");
        assert_eq!(s[7].1, "A&B&C");
        assert_eq!(s[3].1, "!A&B&C");
        assert_eq!(find("o21ai_1").unwrap().leakage_states().len(), 8);
        assert_eq!(find("xnor2_1").unwrap().leakage_states().len(), 4);
    }

    #[test]
    fn committed_cells_read_and_evaluate() {
        let c = find("nand2_1").unwrap();
        assert!(c.eval(&[false, true]));
        assert!(!c.eval(&[true, true]));
        assert!(find("inv_4").unwrap().eval(&[false]));
        let o = find("o21ai_1").unwrap();
        assert_eq!(o.inputs, ["A1", "A2", "B1"]);
        assert!(!o.eval(&[true, false, true]) && o.eval(&[false, false, true]) && o.eval(&[true, true, false]));
        let x = find("xnor2_1").unwrap();
        assert!(x.eval(&[false, false]) && !x.eval(&[true, false]) && x.eval(&[true, true]));
        let m = find("mux2i_1").unwrap();
        assert_eq!((m.inputs.as_slice(), m.kit_name, m.function), (["A0", "A1", "S"].as_slice(), "sky130_fd_sc_hd__mux2i_1", "(!A0&!S) | (!A1&S)"));
        // Y = !(S ? A1 : A0), each row of the truth table in binary order
        // (A0 A1 S, S the least significant bit).
        let truth: Vec<bool> = binary_vectors(3).iter().map(|v| m.eval(v)).collect();
        assert_eq!(truth, [true, true, true, false, false, true, false, false]);
        assert_eq!(all().iter().map(|c| c.name).collect::<Vec<_>>(), ["dlxtp_1", "inv_4", "mux2i_1", "nand2_1", "nand3_1", "o21ai_1", "xnor2_1"]);
    }

    #[test]
    fn o21ai_arcs_are_every_sensitising_vector() {
        let o = find("o21ai_1").unwrap();
        let labels: Vec<String> = o.arcs().iter().map(|a| a.label()).collect();
        assert_eq!(labels, ["A1 when !A2&B1", "A2 when !A1&B1", "B1 when !A1&A2", "B1 when A1&!A2", "B1 when A1&A2"]);
        assert!(o.arcs().iter().all(|a| a.sense == Sense::Negative));
        let b = o.arc("B1 when A1&!A2").unwrap();
        assert_eq!(b.id(), "B1_10");
        assert_eq!(b.sdf_cond().unwrap(), "A1 == 1'b1 && A2 == 1'b0");
    }

    #[test]
    fn xnor2_has_both_senses_per_input() {
        let x = find("xnor2_1").unwrap();
        let arcs = x.arcs();
        let got: Vec<(String, Sense)> = arcs.iter().map(|a| (a.label(), a.sense)).collect();
        assert_eq!(
            got,
            [
                ("A when !B".to_string(), Sense::Negative),
                ("A when B".to_string(), Sense::Positive),
                ("B when !A".to_string(), Sense::Negative),
                ("B when A".to_string(), Sense::Positive)
            ]
        );
        assert!(x.holds().is_empty(), "an XNOR output follows every input edge");
    }

    /// mux2i_1: A0 and A1 are negative on both values of the unselected
    /// input; S is the one pin whose two arcs have opposite senses on a
    /// three-input cell (positive with A0&!A1, negative with !A0&A1), each
    /// with its own `when`, sdf_cond and record id.
    #[test]
    fn mux2i_arcs_take_both_senses_of_s() {
        let m = find("mux2i_1").unwrap();
        let got: Vec<(String, Sense)> = m.arcs().iter().map(|a| (a.label(), a.sense)).collect();
        let n = Sense::Negative;
        assert_eq!(
            got,
            [
                ("A0 when !A1&!S".to_string(), n),
                ("A0 when A1&!S".to_string(), n),
                ("A1 when !A0&S".to_string(), n),
                ("A1 when A0&S".to_string(), n),
                ("S when !A0&A1".to_string(), n),
                ("S when A0&!A1".to_string(), Sense::Positive),
            ]
        );
        let (neg, pos) = (m.arc("S when !A0&A1").unwrap(), m.arc("S when A0&!A1").unwrap());
        assert_eq!((neg.id(), neg.sdf_cond().unwrap()), ("S_01".to_string(), "A0 == 1'b0 && A1 == 1'b1".to_string()));
        assert_eq!((pos.id(), pos.sdf_cond().unwrap()), ("S_10".to_string(), "A0 == 1'b1 && A1 == 1'b0".to_string()));
        assert_eq!(m.arc("A1 when A0&!S"), None, "A1 does not reach Y while S is low");
    }

    /// mux2i_1's holding vectors: S toggling with A0 = A1 (Y held high with
    /// both low, low with both high), and each data input toggling while
    /// the other is selected, on both of the other's values.
    #[test]
    fn mux2i_holding_vectors() {
        let m = find("mux2i_1").unwrap();
        let got: Vec<(String, bool)> = m.holds().iter().map(|h| (h.label(), h.out)).collect();
        assert_eq!(
            got,
            [
                ("A0 when !A1&S".to_string(), true),
                ("A0 when A1&S".to_string(), false),
                ("A1 when !A0&!S".to_string(), true),
                ("A1 when A0&!S".to_string(), false),
                ("S when !A0&!A1".to_string(), true),
                ("S when A0&A1".to_string(), false),
            ]
        );
        assert_eq!(m.leakage_states().len(), 8);
        assert_eq!(m.leakage_states()[1].1, "!A0&!A1&S");
    }

    #[test]
    fn o21ai_holding_vectors() {
        let o = find("o21ai_1").unwrap();
        let got: Vec<(String, bool)> = o.holds().iter().map(|h| (h.label(), h.out)).collect();
        assert_eq!(
            got,
            [
                ("A1 when !A2&!B1".to_string(), true),
                ("A1 when A2&!B1".to_string(), true),
                ("A1 when A2&B1".to_string(), false),
                ("A2 when !A1&!B1".to_string(), true),
                ("A2 when A1&!B1".to_string(), true),
                ("A2 when A1&B1".to_string(), false),
                ("B1 when !A1&!A2".to_string(), true),
            ]
        );
        // inv_4 has no holding vector; nand2_1 A holds Y high with B low.
        assert!(find("inv_4").unwrap().holds().is_empty());
        let n: Vec<String> = find("nand2_1").unwrap().holds().iter().map(|h| h.label()).collect();
        assert_eq!(n, ["A when !B", "B when !A"]);
    }

    #[test]
    fn description_errors_name_the_problem() {
        assert!(def(&described("!(A&B)", &["A", "B"])).is_ok());
        assert!(def(&described("!(A&C)", &["A", "B"])).unwrap_err().contains("reads C"));
        assert!(def(&described("!A", &["A", "B"])).unwrap_err().contains("B does not appear"));
        assert!(def(&described("!(A&", &["A"])).unwrap_err().contains("cannot read Liberty function"));
        assert!(def(&described("A|!A", &["A"])).unwrap_err().contains("no sensitising arc"));
        let no_vpb = described("!A", &["A"]).replace(r#"{ name = "VPB", direction = "nwell" }, "#, "");
        assert!(def(&no_vpb).unwrap_err().contains("VPB is missing"));
        let wrong_pg = described("!A", &["A"]).replace(r#""VPB", direction = "nwell""#, r#""VPB", direction = "pwell""#);
        assert!(def(&wrong_pg).unwrap_err().contains("direction 'pwell'"));
        let lef = described("!A", &["A"]).replace("area = 1.5", "area = \"kit_lef\"");
        assert_eq!(def(&lef).unwrap().area, AreaSource::KitLef);
        let bad_area = described("!A", &["A"]).replace("area = 1.5", "area = -2.0");
        assert!(def(&bad_area).unwrap_err().contains("area"));
        let unknown = described("!A", &["A"]) + "colour = \"red\"\n";
        assert!(def(&unknown).is_err());
        let misnamed = CellDef::from_toml(&described("!A", &["A"]), Path::new("/x/u.toml")).unwrap_err();
        assert!(misnamed.contains("named u.toml"), "{misnamed}");
    }

    #[test]
    fn vectors_in_binary_order() {
        assert_eq!(binary_vectors(2), [vec![false, false], vec![false, true], vec![true, false], vec![true, true]]);
        assert_eq!(binary_vectors(0), [Vec::<bool>::new()]);
        let three = binary_vectors(3);
        assert_eq!((three.len(), &three[1], &three[4], &three[6]), (8, &vec![false, false, true], &vec![true, false, false], &vec![true, true, false]));
        // The side vectors of a pin take that order over the other inputs: o21ai_1's
        // A2 arcs and holds run through A1, B1 in that order.
        let o = find("o21ai_1").unwrap();
        let a2: Vec<Vec<(&str, bool)>> = o.side_vectors("A2");
        assert_eq!(a2, [vec![("A1", false), ("B1", false)], vec![("A1", false), ("B1", true)], vec![("A1", true), ("B1", false)], vec![("A1", true), ("B1", true)]]);
        let states: Vec<Vec<bool>> = o.leakage_states().into_iter().map(|(v, _)| v).collect();
        assert_eq!(states, binary_vectors(3));
    }

    #[test]
    fn when_strings() {
        assert_eq!(when_of(&[]), None);
        assert_eq!(when_of(&[("A1", true), ("A2", false)]).unwrap(), "A1&!A2");
        assert_eq!(label_of("B1", &[("A1", true), ("A2", false)]), "B1 when A1&!A2");
        assert_eq!(record_id("A", &[]), "A");
    }

    /// Each inconsistency of the pins is refused with its own message; the
    /// same description without it reads.
    #[test]
    fn pin_inconsistencies_are_refused() {
        let ok = described("!A", &["A"]);
        assert!(def(&ok).is_ok());
        let input = r#"{ name = "A", direction = "input" }"#;
        let output = r#"{ name = "Y", direction = "output", function = "!A" }"#;
        for (text, what) in [
            (ok.replace(input, &format!("{input}, {input}")), "pin A is listed twice"),
            (ok.replace(output, &format!(r#"{output}, {{ name = "Z", direction = "output", function = "A" }}"#)), "more than one output pin"),
            (ok.replace(output, r#"{ name = "Y", direction = "output" }"#), "output pin Y has no function"),
            (ok.replace(input, r#"{ name = "A", direction = "input", function = "1" }"#), "pin A has a function but is not an output"),
            (ok.replace(&format!("{input}, "), "").replace("function = \"!A\"", "function = \"1\""), "no input pin"),
            (ok.replace(&format!(", {output}"), ""), "no output pin"),
        ] {
            assert_ne!(text, ok, "{what}: the replacement applied");
            let e = def(&text).unwrap_err();
            assert!(e.starts_with("/x/t.toml: ") && e.contains(what), "{what}: {e}");
        }
        // Text that is not TOML, or no pins at all.
        assert!(def("name = \"t\"\npins = [").unwrap_err().starts_with("/x/t.toml: "));
        assert!(def(&ok[..ok.find("pins").unwrap()]).unwrap_err().contains("pins"));
    }

    /// The area: "kit_lef", or a positive number of um^2, integer or not;
    /// zero either way, a negative number or another word is refused.
    #[test]
    fn area_is_kit_lef_or_a_positive_number() {
        let with = |a: &str| def(&described("!A", &["A"]).replace("area = 1.5", &format!("area = {a}")));
        assert_eq!(with("3").unwrap().area, AreaSource::Given(3.0));
        assert_eq!(with("1e-9").unwrap().area, AreaSource::Given(1e-9));
        assert_eq!(with("\"kit_lef\"").unwrap().area, AreaSource::KitLef);
        for bad in ["0", "0.0", "-1", "-0.5", "\"lef\"", "true"] {
            let e = with(bad).unwrap_err();
            assert!(e.contains("is neither \"kit_lef\" nor a positive number of um^2"), "{bad}: {e}");
        }
        assert!(def(&described("!A", &["A"]).replace("area = 1.5\n", "")).unwrap_err().contains("area"), "no area at all");
    }

    fn scratch(tag: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("irsmith-cells-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    /// A folder of descriptions: read sorted by name, each beside its
    /// netlist; one description without its .spice among others fails
    /// naming both files; an empty folder, or one that does not exist,
    /// fails naming it.
    #[test]
    fn load_dir_needs_every_netlist_and_a_cell() {
        let d = scratch("load");
        for name in ["u", "t"] {
            std::fs::write(d.join(format!("{name}.toml")), described("!A", &["A"]).replace("name = \"t\"", &format!("name = \"{name}\""))).unwrap();
            std::fs::write(d.join(format!("{name}.spice")), "* not read here\n").unwrap();
        }
        std::fs::write(d.join("notes.txt"), "not a description").unwrap();
        assert_eq!(load_dir(&d).unwrap().iter().map(|c| c.name).collect::<Vec<_>>(), ["t", "u"]);
        std::fs::remove_file(d.join("u.spice")).unwrap();
        let e = load_dir(&d).unwrap_err();
        assert!(e.contains(&format!("{}: no netlist {} beside it", d.join("u.toml").display(), d.join("u.spice").display())), "{e}");
        let empty = scratch("empty");
        std::fs::write(empty.join("t.spice"), "* a netlist alone\n").unwrap();
        assert!(load_dir(&empty).unwrap_err().contains(&format!("no cell description (*.toml) in {}", empty.display())));
        let gone = empty.join("nothing");
        assert!(load_dir(&gone).unwrap_err().contains("cannot read the cell folder"));
        std::fs::remove_dir_all(&d).unwrap();
        std::fs::remove_dir_all(&empty).unwrap();
    }

    /// The cell set is read from one root for the whole run: the project's
    /// own (which `all` reads without `init`) again is fine, another root
    /// is refused, even one whose cells/ would read.
    #[test]
    fn init_refuses_a_second_root() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        init(root).unwrap();
        init(root).unwrap();
        assert_eq!(all().len(), load_dir(&root.join("cells")).unwrap().len());
        let other = scratch("init");
        std::fs::create_dir_all(other.join("cells")).unwrap();
        std::fs::copy(root.join("cells/inv_4.toml"), other.join("cells/inv_4.toml")).unwrap();
        std::fs::copy(root.join("cells/inv_4.spice"), other.join("cells/inv_4.spice")).unwrap();
        assert!(load_dir(&other.join("cells")).is_ok());
        let e = init(&other).unwrap_err();
        assert!(e.contains(&format!("already read from another folder than {}", other.join("cells").display())), "{e}");
        std::fs::remove_dir_all(&other).unwrap();
    }

    /// The latch as data: its two arcs with their timing types, the four
    /// input-pin power vectors at either stored state, the six consistent
    /// states in binary order of (D, GATE, Q), the transparent function.
    #[test]
    fn dlxtp_1_is_described_as_a_latch() {
        let c = find("dlxtp_1").unwrap();
        let l = c.latch.as_ref().unwrap();
        assert_eq!((l.state, l.state_n, l.enable, l.data_in), ("IQ", "IQ_N", "GATE", "D"));
        assert_eq!(c.min_width, Some(0.47));
        let arcs = c.arcs();
        let got: Vec<(String, &str, &str, Option<String>)> = arcs.iter().map(|a| (a.label(), a.sense.liberty(), a.kind.timing_type(), a.when())).collect();
        assert_eq!(got, [("D".to_string(), "positive_unate", "combinational", None), ("GATE".to_string(), "non_unate", "rising_edge", None)]);
        // The D arc is run with GATE high; its record prefix says so.
        assert_eq!(arcs[0].sides, [("GATE", true)]);
        assert_eq!(arcs[0].id(), "D_1");
        assert_eq!(arcs[0].sdf_cond(), None);
        let holds: Vec<String> = c.holds().iter().map(|h| h.label()).collect();
        assert_eq!(holds, ["D when !GATE&!Q", "D when !GATE&Q", "GATE when !D&!Q", "GATE when D&Q"]);
        assert_eq!(c.holds()[1].id(), "D_0_q1");
        let states: Vec<String> = c.leakage_states().into_iter().map(|(_, w)| w).collect();
        assert_eq!(states, ["!D&!GATE&!Q", "!D&!GATE&Q", "!D&GATE&!Q", "D&!GATE&!Q", "D&!GATE&Q", "D&GATE&Q"]);
        assert_eq!((0..6).map(|k| c.state_output(k)).collect::<Vec<_>>(), [false, true, false, false, true, true]);
        assert_eq!([c.transparent(&[true, true]), c.transparent(&[false, true]), c.transparent(&[true, false])], [Some(true), Some(false), None]);
    }

    /// A latch description that does not hold together is refused, naming
    /// what is wrong.
    #[test]
    fn a_bad_latch_description_is_refused() {
        let base = |function: &str, latch: &str| {
            format!("name = \"t\"\nkit_cell = \"k\"\narea = 1.5\npins = [ {{ name = \"D\", direction = \"input\" }}, {{ name = \"G\", direction = \"input\" }}, {PG}, {{ name = \"Q\", direction = \"output\", function = \"{function}\" }} ]\n[latch]\n{latch}\n")
        };
        let good = "state = [\"IQ\", \"IQ_N\"]\nenable = \"G\"\ndata_in = \"D\"\nnode_state = \"m\"\nnode_state_n = \"mn\"";
        assert!(def(&base("IQ", good)).is_ok());
        assert!(def(&base("D", good)).unwrap_err().contains("a latch's output is its state variable IQ"));
        assert!(def(&base("IQ", &good.replace("enable = \"G\"", "enable = \"E\""))).unwrap_err().contains("enable E is not an input pin"));
        assert!(def(&base("IQ", &good.replace("data_in = \"D\"", "data_in = \"G\""))).unwrap_err().contains("two inputs"));
        assert!(def(&base("IQ", &good.replace("node_state_n = \"mn\"", ""))).is_err(), "a missing storage node is refused");
        // Without a latch group the state variable is an unknown pin.
        let t = base("IQ", good);
        let comb = t[..t.find("[latch]").unwrap()].to_string();
        assert!(def(&comb).unwrap_err().contains("reads IQ, which is not an input pin"));
        assert!(def(&format!("min_width = 0.0\n{t}")).unwrap_err().contains("min_width"));
    }
}
