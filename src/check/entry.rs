//! The Liberty entries a verdict is given for, by the names the verdicts
//! file, the written files' notes and UNMET.md's table "Left out of the
//! written library" use:
//! - `leakage when <state>`: one leakage_power group (and with it the
//!   cell's cell_leakage_power, the mean over every state);
//! - `arc <pin> timing`: the timing group of one related pin (cell_rise,
//!   cell_fall, rise_transition, fall_transition, timing_sense);
//! - `arc <pin> internal_power`: the internal_power group of one related
//!   pin (rise_power, fall_power);
//! - `pin <pin> capacitance`: capacitance, rise_capacitance and
//!   fall_capacitance of one input pin. A cell without its pin capacitance
//!   is not usable by a tool, so a missed pin capacitance leaves the whole
//!   cell out of the written library.
use crate::cells::CellDef;
use crate::predict::model::CellModel;

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Entry {
    Leakage(String),
    Timing(String),
    InternalPower(String),
    PinCapacitance(String),
}

impl std::fmt::Display for Entry {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            Entry::Leakage(w) => write!(f, "leakage when {w}"),
            Entry::Timing(p) => write!(f, "arc {p} timing"),
            Entry::InternalPower(p) => write!(f, "arc {p} internal_power"),
            Entry::PinCapacitance(p) => write!(f, "pin {p} capacitance"),
        }
    }
}

impl std::str::FromStr for Entry {
    type Err = String;
    /// The exact names of Display; anything else is an error.
    fn from_str(s: &str) -> Result<Entry, String> {
        let bad = || format!("entry '{s}' is none of `leakage when <state>`, `arc <pin> timing`, `arc <pin> internal_power`, `pin <pin> capacitance`");
        let plain = |p: &str| !p.is_empty() && p.chars().all(|c| c.is_ascii_alphanumeric() || c == '_');
        if let Some(w) = s.strip_prefix("leakage when ") {
            if w.is_empty() || w.contains(char::is_whitespace) {
                return Err(bad());
            }
            return Ok(Entry::Leakage(w.to_string()));
        }
        if let Some(rest) = s.strip_prefix("arc ") {
            if let Some(p) = rest.strip_suffix(" timing").filter(|p| plain(p)) {
                return Ok(Entry::Timing(p.to_string()));
            }
            if let Some(p) = rest.strip_suffix(" internal_power").filter(|p| plain(p)) {
                return Ok(Entry::InternalPower(p.to_string()));
            }
            return Err(bad());
        }
        if let Some(p) = s.strip_prefix("pin ").and_then(|r| r.strip_suffix(" capacitance")).filter(|p| plain(p)) {
            return Ok(Entry::PinCapacitance(p.to_string()));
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

pub fn timing_left_out(ex: &[Exclusion], cell: &str, pin: &str) -> bool {
    has(ex, cell, Entry::Timing(pin.to_string()))
}

pub fn power_left_out(ex: &[Exclusion], cell: &str, pin: &str) -> bool {
    has(ex, cell, Entry::InternalPower(pin.to_string()))
}

/// The whole cell is left out when one of its pin capacitances is: a cell
/// without its pin capacitance is not usable.
pub fn cell_left_out(ex: &[Exclusion], cell: &str) -> bool {
    ex.iter().any(|x| x.cell == cell && matches!(x.entry, Entry::PinCapacitance(_)))
}

/// Whether a table class (Liberty name) of arc `pin` is left out.
pub fn table_left_out(ex: &[Exclusion], cell: &str, pin: &str, class: &str) -> bool {
    if class.ends_with("_power") {
        power_left_out(ex, cell, pin)
    } else {
        timing_left_out(ex, cell, pin)
    }
}

/// Every entry of a cell, in a fixed order: its leakage states, then per
/// input pin its timing, internal_power and capacitance.
pub fn cell_entries(def: &CellDef) -> Vec<Entry> {
    let mut out: Vec<Entry> = def.leakage_states().into_iter().map(|(_, w)| Entry::Leakage(w)).collect();
    for p in def.inputs {
        out.push(Entry::Timing(p.to_string()));
        out.push(Entry::InternalPower(p.to_string()));
        out.push(Entry::PinCapacitance(p.to_string()));
    }
    out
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
    let mut arcs: Vec<&str> = m.arcs.iter().map(|a| a.pin.as_str()).collect();
    let mut caps: Vec<&str> = m.pin_caps.iter().map(|(p, _, _)| p.as_str()).collect();
    let mut inputs: Vec<&str> = def.inputs.to_vec();
    arcs.sort_unstable();
    caps.sort_unstable();
    inputs.sort_unstable();
    if arcs != inputs || caps != inputs {
        return Err(format!("model of cell {}: arcs {arcs:?} and pin capacitances {caps:?}, the cell's inputs are {inputs:?}", def.name));
    }
    Ok(cell_entries(def))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn names_read_back_exactly() {
        for e in [Entry::Leakage("A&!B".into()), Entry::Timing("B".into()), Entry::InternalPower("C".into()), Entry::PinCapacitance("A".into())] {
            assert_eq!(e.to_string().parse::<Entry>().unwrap(), e);
        }
        for bad in ["arc B", "arc B delay", "leakage when ", "pin A cap", "arc  timing", "timing B", "arc B timing extra"] {
            assert!(bad.parse::<Entry>().is_err(), "{bad}");
        }
    }

    #[test]
    fn a_left_out_pin_capacitance_leaves_the_cell_out() {
        let ex = vec![Exclusion { cell: "nand2_1".into(), entry: Entry::PinCapacitance("B".into()) }, Exclusion { cell: "inv_4".into(), entry: Entry::Timing("A".into()) }];
        assert!(cell_left_out(&ex, "nand2_1"));
        assert!(!cell_left_out(&ex, "inv_4"));
        assert!(table_left_out(&ex, "inv_4", "A", "cell_fall"));
        assert!(!table_left_out(&ex, "inv_4", "A", "rise_power"));
    }
}
