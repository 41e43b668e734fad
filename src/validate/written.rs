//! Reading a written Liberty cell back: the predicted Liberty of a model
//! at a point, written and read as a tool would read it, and the groups
//! and tables of its entries, by the labels of the cell set (arc "B1 when
//! A1&!A2", holding vector "A1 when A2&B1", constraint "D setup_falling").
//! `irsmith validate` judges what these return; the gates read the same.
use super::entry::{cell_left_out, Exclusion};
use crate::cells;
use crate::flow;
use crate::liberty::{self, Cell};
use crate::predict::liberty_out;
use crate::predict::model::CellModel;
use crate::sim::result::CellResult;
use std::path::Path;

/// Split an arc or holding-vector label ("B1 when A1&!A2") into its pin
/// and `when`.
pub fn split_label(label: &str) -> (&str, Option<&str>) {
    match label.split_once(" when ") {
        Some((p, w)) => (p, Some(w)),
        None => (label, None),
    }
}

/// `when` strings compared without spaces and with `*` as `&`.
pub fn same_when(a: Option<&str>, b: Option<&str>) -> bool {
    let n = |w: Option<&str>| w.map(|w| w.replace(' ', "").replace('*', "&"));
    n(a) == n(b)
}

/// The output pin's timing group of arc `label` ("B1 when A1&!A2"): the one
/// with its related_pin and `when`.
pub fn timing_group<'a>(cell: &'a Cell, output: &str, label: &str) -> Result<&'a liberty::Timing, String> {
    let out = cell.pin(output).ok_or_else(|| format!("cell {}: no pin {output}", cell.name))?;
    let (pin, when) = split_label(label);
    out.timing
        .iter()
        .find(|g| g.related_pin == pin && same_when(g.when.as_deref(), when))
        .ok_or_else(|| format!("cell {}: no timing group with related_pin {pin} and when {when:?}", cell.name))
}

/// The output pin's internal_power group of arc `label`: the one with its
/// related_pin and `when`.
pub fn output_power_group<'a>(cell: &'a Cell, output: &str, label: &str) -> Result<&'a liberty::InternalPower, String> {
    let out = cell.pin(output).ok_or_else(|| format!("cell {}: no pin {output}", cell.name))?;
    let (pin, when) = split_label(label);
    out.internal_power
        .iter()
        .find(|g| g.related_pin.as_deref() == Some(pin) && same_when(g.when.as_deref(), when))
        .ok_or_else(|| format!("cell {}: no internal_power with related_pin {pin} and when {when:?}", cell.name))
}

/// The input pin's internal_power group of holding vector `label` ("A1
/// when A2&B1"): the group of pin A1 with that `when`.
pub fn input_power_group<'a>(cell: &'a Cell, label: &str) -> Result<&'a liberty::InternalPower, String> {
    let (pin, when) = split_label(label);
    let p = cell.pin(pin).ok_or_else(|| format!("cell {}: no pin {pin}", cell.name))?;
    p.internal_power
        .iter()
        .find(|g| same_when(g.when.as_deref(), when))
        .ok_or_else(|| format!("cell {}: pin {pin} has no internal_power with when {when:?}", cell.name))
}

/// Timing sense as a number: -1 negative_unate, +1 positive_unate, 0
/// non_unate (the terms of `simulated_sense`). A missing or unknown sense
/// gives None: no value, so whatever compares it fails.
pub fn liberty_sense(s: Option<&str>) -> Option<f64> {
    match s {
        Some("negative_unate") => Some(-1.0),
        Some("positive_unate") => Some(1.0),
        Some("non_unate") => Some(0.0),
        _ => None,
    }
}

/// The written table of class `class` of arc `label` on the output pin: a
/// delay or transition table of its timing group, or rise_power or
/// fall_power of its internal_power group. Any other class is an error.
pub fn liberty_table<'a>(cell: &'a Cell, output: &str, class: &str, label: &str) -> Result<&'a crate::table::Table, String> {
    let t = match class {
        "rise_power" => output_power_group(cell, output, label)?.rise_power.as_ref(),
        "fall_power" => output_power_group(cell, output, label)?.fall_power.as_ref(),
        "cell_rise" => timing_group(cell, output, label)?.cell_rise.as_ref(),
        "cell_fall" => timing_group(cell, output, label)?.cell_fall.as_ref(),
        "rise_transition" => timing_group(cell, output, label)?.rise_transition.as_ref(),
        "fall_transition" => timing_group(cell, output, label)?.fall_transition.as_ref(),
        _ => return Err(format!("cell {}: '{class}' is not a table class of an arc", cell.name)),
    };
    t.ok_or_else(|| format!("cell {}: arc {label} has no {class} table", cell.name))
}

/// The written input-pin power table (`class` rise_power or fall_power) of
/// holding vector `label` on its input pin. Any other class is an error.
pub fn liberty_input_power<'a>(cell: &'a Cell, class: &str, label: &str) -> Result<&'a crate::table::Table, String> {
    let t = match class {
        "rise_power" => input_power_group(cell, label)?.rise_power.as_ref(),
        "fall_power" => input_power_group(cell, label)?.fall_power.as_ref(),
        _ => return Err(format!("cell {}: '{class}' is not an input-pin power table (rise_power or fall_power)", cell.name)),
    };
    t.ok_or_else(|| format!("cell {}: input-pin power {label} has no {class} table", cell.name))
}

pub fn result_table<'a>(r: &'a CellResult, class: &str, label: &str) -> Result<&'a crate::table::Table, String> {
    let a = r.arc(label).ok_or_else(|| format!("cell {}: no arc {label} in the results", r.cell))?;
    a.table(class).ok_or_else(|| format!("unknown table class {class}"))
}

/// The written constraint group of entry label `label` ("D setup_falling"):
/// the one group of that pin and timing_type.
pub fn written_constraint<'a>(cell: &'a Cell, label: &str) -> Result<&'a liberty::constraint::Constraint, String> {
    let (pin, tt) = label.split_once(' ').ok_or_else(|| format!("'{label}' is not `<pin> <timing_type>`"))?;
    let v: Vec<&liberty::constraint::Constraint> = cell.constraints.iter().filter(|c| c.pin == pin && c.timing_type == tt).collect();
    match v.len() {
        1 => Ok(v[0]),
        0 => Err(format!("cell {}: pin {pin} has no {tt} group", cell.name)),
        n => Err(format!("cell {}: pin {pin} has {n} {tt} groups", cell.name)),
    }
}

/// The sense an arc simulated, from its settled output after the input
/// rose and after it fell: -1 negative_unate, +1 positive_unate, 0 when the
/// output moved by less than half the supply either way (non_unate here).
pub fn simulated_sense(a: &crate::sim::result::ArcResult, vdd: f64) -> f64 {
    let swing = a.out_after_input_rise - a.out_after_input_fall;
    if swing < -0.5 * vdd {
        -1.0
    } else if swing > 0.5 * vdd {
        1.0
    } else {
        0.0
    }
}

/// Write the predicted Liberty of `model` at `x` into `dir`, read it back and
/// return the typed cell: comparisons see what a tool would read. A cell
/// whose pin capacitance is left out is not written at all (see
/// validate::entry), so asking for it is an error.
pub fn written_cell(model: &CellModel, x: &crate::point::Coded, header: &liberty::Header, dir: &Path, ex: &[Exclusion]) -> Result<Cell, String> {
    let def = cells::find(&model.cell).ok_or_else(|| format!("unknown cell {}", model.cell))?;
    if cell_left_out(ex, def.name) {
        return Err(format!("cell {} is left out of the written library (a pin capacitance misses): no Liberty to read", def.name));
    }
    let r = model.predict(x);
    let cons = model.constraints.as_ref().map(|c| c.predict(x)).transpose()?;
    // A copy to read back and compare, not a written library: no area.
    let lib = liberty_out::cell_library_with_constraints(&format!("irsmith_{}", def.name), def, &r, header, None, ex, cons.as_ref());
    let p = dir.join(format!("{}.lib", def.name));
    flow::write_atomic(&p, &lib.to_string())?;
    written_cell_file(&p, def.name)
}

/// Cell `cell` of the Liberty file `path`, read by the project's reader as
/// a tool would read it.
pub fn written_cell_file(path: &Path, cell: &str) -> Result<Cell, String> {
    let (g, h) = liberty::read_library(path).map_err(|e| e.to_string())?;
    liberty::read_cell(&g, &h, cell).map_err(|e| e.to_string())
}

/// The table of the input pin's internal_power group that an input-pin
/// power quantity names: rise_power for input_rise_power, fall_power for
/// input_fall_power.
pub fn input_power_table(q: &str) -> Option<&'static str> {
    match q {
        "input_rise_power" => Some("rise_power"),
        "input_fall_power" => Some("fall_power"),
        _ => None,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::validate::fixtures::{header, synthetic};

    /// The nand2_1 result written as Liberty and read back.
    fn written(r: &CellResult) -> Cell {
        let def = cells::find("nand2_1").unwrap();
        let lib = liberty_out::cell_library("t", def, r, &header(), Some(1.0), &[]);
        let (g, h) = liberty::parse_library(&lib.to_string(), "synthetic").unwrap();
        liberty::read_cell(&g, &h, "nand2_1").unwrap()
    }

    #[test]
    fn liberty_sense_is_a_liberty_sense_or_none() {
        assert_eq!(liberty_sense(Some("negative_unate")), Some(-1.0));
        assert_eq!(liberty_sense(Some("positive_unate")), Some(1.0));
        assert_eq!(liberty_sense(Some("non_unate")), Some(0.0));
        for bad in [None, Some("foo"), Some(""), Some("Negative_unate"), Some("negative_unate ")] {
            assert_eq!(liberty_sense(bad), None, "{bad:?}");
        }
    }

    /// Each group finder takes the group of its label's pin and `when`
    /// only: an arc's timing and output internal_power group, a holding
    /// vector's input-pin group; a label of the other kind, an unknown pin
    /// or output, or a table class of the other kind is an error.
    #[test]
    fn group_finders_take_the_group_of_the_label() {
        let r = synthetic();
        let lib = written(&r);
        for arc in ["A when B", "B when A"] {
            let (pin, when) = split_label(arc);
            let t = timing_group(&lib, "Y", arc).unwrap();
            assert!(t.related_pin == pin && same_when(t.when.as_deref(), when), "{arc}");
            let g = output_power_group(&lib, "Y", arc).unwrap();
            assert!(g.related_pin.as_deref() == Some(pin) && same_when(g.when.as_deref(), when), "{arc}");
            assert!(input_power_group(&lib, arc).is_err(), "{arc} is an arc, not a holding vector");
            assert!(liberty_table(&lib, "Y", "cell_rise", arc).is_ok());
            for bad in ["input_rise_power", "timing_sense", "cycle_energy", "rise_powerx"] {
                assert!(liberty_table(&lib, "Y", bad, arc).is_err(), "{bad}");
            }
        }
        for hold in ["A when !B", "B when !A"] {
            assert!(input_power_group(&lib, hold).unwrap().when.as_deref() == split_label(hold).1);
            assert!(timing_group(&lib, "Y", hold).is_err() && output_power_group(&lib, "Y", hold).is_err(), "{hold} is a holding vector");
            assert!(liberty_input_power(&lib, "rise_power", hold).is_ok() && liberty_input_power(&lib, "fall_power", hold).is_ok());
            for bad in ["input_rise_power", "cell_rise", ""] {
                assert!(liberty_input_power(&lib, bad, hold).is_err(), "{bad}");
            }
        }
        assert!(timing_group(&lib, "Z", "A when B").is_err());
        assert!(timing_group(&lib, "Y", "A").is_err(), "every arc of nand2_1 has its when");
        assert!(input_power_group(&lib, "C when !B").is_err());
    }
}
