//! The Liberty entries a verdict is given for, by the names the verdicts
//! file, the written files' notes and UNMET.md's table "Left out of the
//! written library" use:
//! - `leakage when <state>`: one leakage_power group (and with it the
//!   cell's cell_leakage_power, the mean over every state);
//! - `arc <arc> timing`: the timing group of one sensitising arc (cell_rise,
//!   cell_fall, rise_transition, fall_transition, timing_sense); an arc is
//!   named by its pin and side vector, "B1 when A1&!A2", or by its pin
//!   alone in a cell with one input;
//! - `arc <arc> internal_power`: the output's internal_power group of one
//!   arc (rise_power, fall_power);
//! - `pin <pin> when <vector> internal_power`: the input pin's
//!   internal_power group of one holding vector (input-pin power);
//! - `pin <pin> capacitance`: capacitance, rise_capacitance and
//!   fall_capacitance of one input pin. A cell without its pin capacitance
//!   is not usable by a tool, so a missed pin capacitance leaves the whole
//!   cell out of the written library;
//! - `constraint <pin> <timing_type>`: one timing-constraint group of a
//!   latch (setup_falling or hold_falling of its data pin with their
//!   rise_constraint and fall_constraint, min_pulse_width of its enable).
use crate::cells::CellDef;
use crate::predict::model::CellModel;

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Entry {
    Leakage(String),
    Timing(String),
    InternalPower(String),
    PinCapacitance(String),
    InputPower(String),
    /// "<pin> <timing_type>", as `D setup_falling`.
    Constraint(String),
}

/// The timing types of a latch's constraint entries.
pub const CONSTRAINT_ENTRY_TYPES: [&str; 3] = ["setup_falling", "hold_falling", "min_pulse_width"];

impl std::fmt::Display for Entry {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            Entry::Leakage(w) => write!(f, "leakage when {w}"),
            Entry::Timing(p) => write!(f, "arc {p} timing"),
            Entry::InternalPower(p) => write!(f, "arc {p} internal_power"),
            Entry::PinCapacitance(p) => write!(f, "pin {p} capacitance"),
            Entry::InputPower(l) => write!(f, "pin {l} internal_power"),
            Entry::Constraint(l) => write!(f, "constraint {l}"),
        }
    }
}

impl std::str::FromStr for Entry {
    type Err = String;
    /// The exact names of Display; anything else is an error.
    fn from_str(s: &str) -> Result<Entry, String> {
        let bad = || format!("entry '{s}' is none of `leakage when <state>`, `arc <arc> timing`, `arc <arc> internal_power`, `pin <pin> capacitance`, `pin <pin> when <vector> internal_power`, `constraint <pin> <timing_type>`");
        let plain = |p: &str| !p.is_empty() && p.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        // An arc or holding vector: "B1" or "B1 when A1&!A2".
        let label = |l: &str| match crate::validate::written::split_label(l) {
            (p, None) => plain(p),
            (p, Some(w)) => plain(p) && !w.is_empty() && w.split('&').all(|t| plain(t.strip_prefix('!').unwrap_or(t))),
        };
        if let Some(rest) = s.strip_prefix("constraint ") {
            return match rest.split_once(' ') {
                Some((p, t)) if plain(p) && CONSTRAINT_ENTRY_TYPES.contains(&t) => Ok(Entry::Constraint(rest.to_string())),
                _ => Err(bad()),
            };
        }
        if let Some(w) = s.strip_prefix("leakage when ") {
            if w.is_empty() || w.contains(char::is_whitespace) {
                return Err(bad());
            }
            return Ok(Entry::Leakage(w.to_string()));
        }
        if let Some(rest) = s.strip_prefix("arc ") {
            if let Some(p) = rest.strip_suffix(" timing").filter(|p| label(p)) {
                return Ok(Entry::Timing(p.to_string()));
            }
            if let Some(p) = rest.strip_suffix(" internal_power").filter(|p| label(p)) {
                return Ok(Entry::InternalPower(p.to_string()));
            }
            return Err(bad());
        }
        if let Some(p) = s.strip_prefix("pin ").and_then(|r| r.strip_suffix(" capacitance")).filter(|p| plain(p)) {
            return Ok(Entry::PinCapacitance(p.to_string()));
        }
        // A holding vector always names its side vector (the output is held
        // only by some other input's level), so `pin A internal_power`
        // names none.
        if let Some(p) = s.strip_prefix("pin ").and_then(|r| r.strip_suffix(" internal_power")).filter(|p| label(p) && crate::validate::written::split_label(p).1.is_some()) {
            return Ok(Entry::InputPower(p.to_string()));
        }
        Err(bad())
    }
}

/// One entry left out of a written library.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Exclusion {
    pub cell: String,
    pub entry: Entry,
}

fn has(ex: &[Exclusion], cell: &str, e: Entry) -> bool {
    ex.iter().any(|x| x.cell == cell && x.entry == e)
}

pub fn leakage_left_out(ex: &[Exclusion], cell: &str, when: &str) -> bool {
    has(ex, cell, Entry::Leakage(when.to_string()))
}

/// Whether the timing group of arc `label` is left out: its own verdict
/// misses, or it is a latch's data arc whose enable arc is left out
/// ([`with_enable_left_out`]).
pub fn timing_left_out(ex: &[Exclusion], cell: &str, label: &str) -> bool {
    has(ex, cell, Entry::Timing(label.to_string())) || with_enable_left_out(ex, cell, label)
}

/// A latch's data arc (D -> Q through the open latch, written without
/// `when`) is written only beside its enable arc (GATE -> Q, rising_edge):
/// without it OpenSTA finds no latch enable for D -> Q (its Warning 1121)
/// and the data arc alone times no latch. So when the enable arc's timing
/// is left out, the data arc's goes with it, whatever its own verdict.
pub fn with_enable_left_out(ex: &[Exclusion], cell: &str, label: &str) -> bool {
    match crate::cells::find(cell).and_then(|d| d.latch.as_ref()) {
        Some(l) => label == l.data_in && has(ex, cell, Entry::Timing(l.enable.to_string())),
        None => false,
    }
}

/// Why entry `e` of `cell` is left out of a written library, or None when
/// it is written: its own verdict misses; its cell is left out whole (a pin
/// capacitance misses); or it is a latch's data arc left out with its
/// enable arc.
pub fn left_out_why(ex: &[Exclusion], cell: &str, e: &Entry) -> Option<&'static str> {
    if has(ex, cell, e.clone()) {
        Some("its verdict misses")
    } else if cell_left_out(ex, cell) {
        Some("with its cell: a pin capacitance misses")
    } else if matches!(e, Entry::Timing(l) if with_enable_left_out(ex, cell, l)) {
        Some("with its latch's enable arc, whose timing verdict misses")
    } else {
        None
    }
}

/// Whether the output internal_power group of arc `label` is left out.
pub fn power_left_out(ex: &[Exclusion], cell: &str, label: &str) -> bool {
    has(ex, cell, Entry::InternalPower(label.to_string()))
}

/// Whether the input-pin internal_power group of holding vector `label` is
/// left out.
pub fn input_power_left_out(ex: &[Exclusion], cell: &str, label: &str) -> bool {
    has(ex, cell, Entry::InputPower(label.to_string()))
}

/// Whether the constraint group `label` ("D setup_falling") is left out.
pub fn constraint_left_out(ex: &[Exclusion], cell: &str, label: &str) -> bool {
    has(ex, cell, Entry::Constraint(label.to_string()))
}

/// The whole cell is left out when one of its pin capacitances is: a cell
/// without its pin capacitance is not usable.
pub fn cell_left_out(ex: &[Exclusion], cell: &str) -> bool {
    ex.iter().any(|x| x.cell == cell && matches!(x.entry, Entry::PinCapacitance(_)))
}

/// Whether the group that holds class `class` of `label` is left out: a
/// class of the timing group (its four tables and timing_sense) or of the
/// output's internal_power group (rise_power, fall_power) of arc `label`,
/// or of the input pin's internal_power group (input_rise_power,
/// input_fall_power) of holding vector `label`. No other class is ever
/// left out: its item is judged, so a missing value fails rather than
/// being skipped.
pub fn table_left_out(ex: &[Exclusion], cell: &str, label: &str, class: &str) -> bool {
    match class {
        "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition" | "timing_sense" => timing_left_out(ex, cell, label),
        "rise_power" | "fall_power" => power_left_out(ex, cell, label),
        "input_rise_power" | "input_fall_power" => input_power_left_out(ex, cell, label),
        _ => false,
    }
}

/// Every entry of a cell, in a fixed order: its leakage states, then per
/// input pin the timing and internal_power of each of its arcs, its
/// capacitance, and the input-pin power of each of its holding vectors.
pub fn cell_entries(def: &CellDef) -> Vec<Entry> {
    let mut out: Vec<Entry> = def.leakage_states().into_iter().map(|(_, w)| Entry::Leakage(w)).collect();
    let (arcs, holds) = (def.arcs(), def.holds());
    for p in &def.inputs {
        for a in arcs.iter().filter(|a| a.pin == *p) {
            out.push(Entry::Timing(a.label()));
            out.push(Entry::InternalPower(a.label()));
        }
        out.push(Entry::PinCapacitance(p.to_string()));
        for h in holds.iter().filter(|h| h.pin == *p) {
            out.push(Entry::InputPower(h.label()));
        }
    }
    out.extend(constraint_entries(def));
    out
}

/// A latch's constraint entries: setup_falling and hold_falling of its
/// data pin, min_pulse_width of its enable. None for another cell.
pub fn constraint_entries(def: &CellDef) -> Vec<Entry> {
    match &def.latch {
        None => Vec::new(),
        Some(l) => vec![
            Entry::Constraint(format!("{} setup_falling", l.data_in)),
            Entry::Constraint(format!("{} hold_falling", l.data_in)),
            Entry::Constraint(format!("{} min_pulse_width", l.enable)),
        ],
    }
}

/// The entries of a cell ([`cell_entries`]), checked against its model: the
/// model must hold exactly the cell's states and input pins, so none is
/// skipped unseen.
pub fn model_entries(def: &CellDef, m: &CellModel) -> Result<Vec<Entry>, String> {
    let states: Vec<String> = def.leakage_states().into_iter().map(|(_, w)| w).collect();
    let mut model_states: Vec<&str> = m.leakage.iter().map(|l| l.when.as_str()).collect();
    let mut want: Vec<&str> = states.iter().map(|s| s.as_str()).collect();
    model_states.sort_unstable();
    want.sort_unstable();
    if model_states != want {
        return Err(format!("model of cell {}: leakage states {model_states:?}, the cell has {want:?}", def.name));
    }
    let mut arcs: Vec<String> = m.arcs.iter().map(|a| a.label()).collect();
    let mut want_arcs: Vec<String> = def.arcs().iter().map(|a| a.label()).collect();
    let mut caps: Vec<&str> = m.pin_caps.iter().map(|(p, _, _)| p.as_str()).collect();
    let mut inputs: Vec<&str> = def.inputs.to_vec();
    let mut holds: Vec<String> = m.input_power.iter().map(|h| h.label()).collect();
    let mut want_holds: Vec<String> = def.holds().iter().map(|h| h.label()).collect();
    for v in [&mut arcs, &mut want_arcs, &mut holds, &mut want_holds] {
        v.sort_unstable();
    }
    caps.sort_unstable();
    inputs.sort_unstable();
    if arcs != want_arcs || caps != inputs || holds != want_holds {
        return Err(format!(
            "model of cell {}: arcs {arcs:?}, pin capacitances {caps:?} and input-pin powers {holds:?}; the cell has arcs {want_arcs:?}, inputs {inputs:?} and holding vectors {want_holds:?}",
            def.name
        ));
    }
    if def.latch.is_some() != m.constraints.is_some() {
        return Err(format!(
            "model of cell {}: {} constraint model, the cell {} a latch",
            def.name,
            if m.constraints.is_some() { "a" } else { "no" },
            if def.latch.is_some() { "is" } else { "is not" }
        ));
    }
    Ok(cell_entries(def))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_read_back_exactly() {
        for e in [
            Entry::Leakage("A&!B".into()),
            Entry::Timing("B".into()),
            Entry::Timing("B1 when A1&!A2".into()),
            Entry::InternalPower("C".into()),
            Entry::InternalPower("A when !B".into()),
            Entry::PinCapacitance("A".into()),
            Entry::InputPower("A1 when !A2&!B1".into()),
            Entry::Constraint("D setup_falling".into()),
            Entry::Constraint("GATE min_pulse_width".into()),
        ] {
            assert_eq!(e.to_string().parse::<Entry>().unwrap(), e);
        }
        for bad in ["arc B", "arc B delay", "leakage when ", "pin A cap", "arc  timing", "timing B", "arc B timing extra", "arc B when  timing", "arc B when A& timing", "pin A when internal_power", "pin A when !A !B internal_power", "pin A internal_power", "constraint D", "constraint D setup_rising_x", "constraint  setup_falling", "constraint D setup_falling x"] {
            assert!(bad.parse::<Entry>().is_err(), "{bad}");
        }
    }

    /// A latch's enable arc left out takes its data arc's timing with it;
    /// the data arc left out leaves the enable arc; another cell, or the
    /// latch's power groups, are not touched.
    #[test]
    fn a_left_out_enable_arc_takes_the_latch_data_arc_with_it() {
        let l = crate::cells::find("dlxtp_1").unwrap().latch.clone().unwrap();
        let (d, g) = (l.data_in.to_string(), l.enable.to_string());
        let only = |c: &str, e: Entry| vec![Exclusion { cell: c.into(), entry: e }];
        let ex = only("dlxtp_1", Entry::Timing(g.clone()));
        assert!(timing_left_out(&ex, "dlxtp_1", &g) && timing_left_out(&ex, "dlxtp_1", &d));
        assert_eq!(left_out_why(&ex, "dlxtp_1", &Entry::Timing(g.clone())), Some("its verdict misses"));
        assert_eq!(left_out_why(&ex, "dlxtp_1", &Entry::Timing(d.clone())), Some("with its latch's enable arc, whose timing verdict misses"));
        assert_eq!(left_out_why(&ex, "dlxtp_1", &Entry::InternalPower(d.clone())), None);
        assert!(!power_left_out(&ex, "dlxtp_1", &d) && !table_left_out(&ex, "dlxtp_1", &d, "rise_power") && table_left_out(&ex, "dlxtp_1", &d, "cell_rise"));
        let ex = only("dlxtp_1", Entry::Timing(d.clone()));
        assert!(timing_left_out(&ex, "dlxtp_1", &d) && !timing_left_out(&ex, "dlxtp_1", &g));
        assert_eq!(left_out_why(&ex, "dlxtp_1", &Entry::Timing(g.clone())), None);
        // Another cell's arc named like the enable, and a combinational cell.
        let ex = only("inv_4", Entry::Timing(g.clone()));
        assert!(!timing_left_out(&ex, "dlxtp_1", &d));
        let ex = only("nand2_1", Entry::Timing("A when B".into()));
        assert!(!timing_left_out(&ex, "nand2_1", "B when A") && left_out_why(&ex, "nand2_1", &Entry::Timing("B when A".into())).is_none());
    }

    #[test]
    fn a_left_out_pin_capacitance_leaves_the_cell_out() {
        let ex = vec![Exclusion { cell: "nand2_1".into(), entry: Entry::PinCapacitance("B".into()) }, Exclusion { cell: "inv_4".into(), entry: Entry::Timing("A".into()) }];
        assert!(cell_left_out(&ex, "nand2_1"));
        assert_eq!(left_out_why(&ex, "nand2_1", &Entry::Timing("A when B".into())), Some("with its cell: a pin capacitance misses"));
        assert!(!cell_left_out(&ex, "inv_4"));
        assert!(table_left_out(&ex, "inv_4", "A", "cell_fall"));
        assert!(!table_left_out(&ex, "inv_4", "A", "rise_power"));
    }

    /// Each class asks the exclusion of the group that holds it: the timing
    /// group's classes the arc's timing, rise_power and fall_power the
    /// arc's output internal_power, input_rise_power and input_fall_power
    /// the holding vector's input-pin power; a class of no group is never
    /// left out.
    #[test]
    fn each_class_asks_its_own_group() {
        let (arc, hold) = ("A when B", "A when !B");
        let only = |e: Entry| vec![Exclusion { cell: "nand2_1".into(), entry: e }];
        let timing = only(Entry::Timing(arc.into()));
        let power = only(Entry::InternalPower(arc.into()));
        let input = only(Entry::InputPower(hold.into()));
        for class in ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "timing_sense"] {
            assert!(table_left_out(&timing, "nand2_1", arc, class), "{class}");
            assert!(!table_left_out(&power, "nand2_1", arc, class), "{class}");
            assert!(!table_left_out(&timing, "nand3_1", arc, class), "{class}: another cell");
        }
        for class in ["rise_power", "fall_power"] {
            assert!(table_left_out(&power, "nand2_1", arc, class), "{class}");
            assert!(!table_left_out(&timing, "nand2_1", arc, class), "{class}");
            // The input-pin group of a holding vector is not the arc's.
            assert!(!table_left_out(&input, "nand2_1", hold, class), "{class}");
        }
        for class in ["input_rise_power", "input_fall_power"] {
            assert!(table_left_out(&input, "nand2_1", hold, class), "{class}");
            // Ending in _power does not make it the output's group.
            assert!(!table_left_out(&only(Entry::InternalPower(hold.into())), "nand2_1", hold, class), "{class}");
            assert!(!table_left_out(&only(Entry::InputPower("B when !A".into())), "nand2_1", hold, class), "{class}: another vector");
        }
        let all = [timing, power, input].concat();
        for class in ["cycle_energy", "capacitance", "bogus_power", ""] {
            assert!(!table_left_out(&all, "nand2_1", arc, class) && !table_left_out(&all, "nand2_1", hold, class), "{class}");
        }
    }
}
