//! A cell's timing constraints in SI units: the timing groups whose
//! timing_type is a setup, hold or min_pulse_width check
//! (CONSTRAINT_TYPES), on whichever pin they stand (the constrained pin;
//! its related_pin is the reference pin).
//!
//! A constraint table's variables are related_pin_transition and
//! constrained_pin_transition (lu_table_template), not the input
//! transition and output load of a delay table, so it is read here rather
//! than by cell::read_table: index_1 is the related pin's transition (s)
//! and index_2 the constrained pin's (s), whatever order the template
//! declares; a one-variable table leaves the other axis empty (a length-1
//! dimension in `values`), as cell::read_table does.
use super::ast::{Group, Value};
use super::cell::{find_cell, numbers};
use super::error::LibertyError;
use super::typed::{lib_label, Header};
use crate::table::Table;

/// One constraint timing group.
#[derive(Clone, Debug, PartialEq)]
pub struct Constraint {
    /// The pin the group stands on (the constrained pin).
    pub pin: String,
    pub related_pin: String,
    pub related_output_pin: Option<String>,
    pub timing_type: String,
    /// Seconds over (related pin transition s, constrained pin transition s).
    pub rise_constraint: Option<Table>,
    pub fall_constraint: Option<Table>,
    pub violation_delay_degrade_pct: Option<f64>,
}

/// The timing types read as constraints.
pub const CONSTRAINT_TYPES: [&str; 5] = ["setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width"];

#[derive(Clone, Copy, Debug, PartialEq)]
enum Axis {
    Related,
    Constrained,
}

fn axis_of(variable: &str) -> Option<Axis> {
    match variable {
        "related_pin_transition" => Some(Axis::Related),
        "constrained_pin_transition" => Some(Axis::Constrained),
        _ => None,
    }
}

fn text(g: &Group, attr: &str) -> Result<Option<String>, String> {
    match g.attr(attr) {
        None => Ok(None),
        Some(Value::Str(s) | Value::Word(s)) => Ok(Some(s.clone())),
        Some(v) => Err(format!("{attr}: expected a string, found {v}")),
    }
}

/// Reads one constraint table group (`rise_constraint ("vio_3_3_1") {...}`)
/// into seconds over (related transition, constrained transition).
pub fn read_constraint_table(lib: &Group, header: &Header, g: &Group) -> Result<Table, String> {
    let rows: Vec<&[Value]> = g.complexes("values").collect();
    if rows.len() != 1 {
        return Err(format!("{} values attributes, expected 1", rows.len()));
    }
    let rows = rows[0];
    let name = g.arg();
    let unit = header.time_unit;
    if name == "scalar" {
        let v = numbers(rows)?;
        if v.len() != 1 {
            return Err(format!("scalar table with {} values", v.len()));
        }
        return Ok(Table::new(vec![], vec![], vec![vec![v[0] * unit]]));
    }
    if name.is_empty() {
        return Err("the table names no template".to_string());
    }
    let tmpl = lib
        .group("lu_table_template", name)
        .ok_or_else(|| format!("lu_table_template `{name}` is not defined in the library"))?;
    if tmpl.attr("variable_3").is_some() {
        return Err(format!("lu_table_template `{name}` has a variable_3; only 1- and 2-variable constraint tables are read"));
    }
    let mut axes = Vec::new();
    for k in 1..=2 {
        let var = format!("variable_{k}");
        match tmpl.attr(&var) {
            None => break,
            Some(Value::Str(v) | Value::Word(v)) => axes.push(axis_of(v).ok_or_else(|| {
                format!("lu_table_template `{name}` {var} `{v}` is neither related_pin_transition nor constrained_pin_transition")
            })?),
            Some(v) => return Err(format!("lu_table_template `{name}` {var}: expected a variable name, found {v}")),
        }
    }
    if axes.is_empty() {
        return Err(format!("lu_table_template `{name}` has no variable_1"));
    }
    if axes.len() == 2 && axes[0] == axes[1] {
        return Err(format!("lu_table_template `{name}` has both variables on the same axis ({:?})", axes[0]));
    }
    let mut index = Vec::new();
    for k in 1..=axes.len() {
        let key = format!("index_{k}");
        let vals = g.complex(&key).or_else(|| tmpl.complex(&key)).ok_or_else(|| format!("no {key} in the table or its template"))?;
        let xs = numbers(vals).map_err(|m| format!("{key}: {m}"))?;
        if xs.is_empty() || xs.windows(2).any(|w| w[1] <= w[0]) {
            return Err(format!("{key} is empty or not increasing"));
        }
        index.push(xs.iter().map(|x| x * unit).collect::<Vec<f64>>());
    }
    if g.complex(&format!("index_{}", axes.len() + 1)).is_some() {
        return Err(format!("index_{} given for a {}-variable template `{name}`", axes.len() + 1, axes.len()));
    }
    let grid: Vec<Vec<f64>> = if axes.len() == 1 {
        let v = numbers(rows).map_err(|m| format!("values: {m}"))?;
        if v.len() != index[0].len() {
            return Err(format!("values has {} entries for an index_1 of {}", v.len(), index[0].len()));
        }
        vec![v]
    } else {
        let mut grid = Vec::with_capacity(rows.len());
        for (r, row) in rows.iter().enumerate() {
            let v = numbers(std::slice::from_ref(row)).map_err(|m| format!("values row {}: {m}", r + 1))?;
            if v.len() != index[1].len() {
                return Err(format!("values row {} has {} entries for an index_2 of {}", r + 1, v.len(), index[1].len()));
            }
            grid.push(v);
        }
        if grid.len() != index[0].len() {
            return Err(format!("values has {} rows for an index_1 of {}", grid.len(), index[0].len()));
        }
        grid
    };
    let t = match axes.as_slice() {
        [Axis::Related] => Table::new(index[0].clone(), vec![], grid[0].iter().map(|v| vec![*v]).collect()),
        [Axis::Constrained] => Table::new(vec![], index[0].clone(), grid),
        [Axis::Related, Axis::Constrained] => Table::new(index[0].clone(), index[1].clone(), grid),
        _ => {
            let transposed = (0..index[1].len()).map(|j| grid.iter().map(|row| row[j]).collect()).collect();
            Table::new(index[1].clone(), index[0].clone(), transposed)
        }
    };
    Ok(t.map(|v| v * unit))
}

/// Every constraint group (CONSTRAINT_TYPES) on the pins of `cell`, in the
/// order of the file. Such a group without related_pin, or with a table
/// that does not read, is an error naming the cell, pin and group.
pub fn cell_constraints(lib: &Group, header: &Header, cell: &str) -> Result<Vec<Constraint>, LibertyError> {
    let g = find_cell(lib, cell)?;
    let mut out = Vec::new();
    for p in g.groups("pin") {
        for (k, t) in p.groups("timing").enumerate() {
            let at = |m: String| LibertyError::new(lib_label(lib), format!("cell `{cell}` pin `{}` timing #{}: {m}", p.arg(), k + 1));
            let Some(tt) = text(t, "timing_type").map_err(at)? else { continue };
            if !CONSTRAINT_TYPES.contains(&tt.as_str()) {
                continue;
            }
            let related_pin = text(t, "related_pin").map_err(at)?.ok_or_else(|| at(format!("a {tt} group without related_pin")))?;
            let table = |n: &str| -> Result<Option<Table>, LibertyError> {
                let gs: Vec<&Group> = t.groups(n).collect();
                match gs.as_slice() {
                    [] => Ok(None),
                    [one] => read_constraint_table(lib, header, one).map(Some).map_err(|m| at(format!("{n}: {m}"))),
                    _ => Err(at(format!("{} {n} tables, not one", gs.len()))),
                }
            };
            let pct = match t.attr("violation_delay_degrade_pct") {
                None => None,
                Some(Value::Number(x)) => Some(*x),
                Some(v) => return Err(at(format!("violation_delay_degrade_pct: expected a number, found {v}"))),
            };
            for name in &p.args {
                out.push(Constraint {
                    pin: name.clone(),
                    related_pin: related_pin.clone(),
                    related_output_pin: text(t, "related_output_pin").map_err(at)?,
                    timing_type: tt.clone(),
                    rise_constraint: table("rise_constraint")?,
                    fall_constraint: table("fall_constraint")?,
                    violation_delay_degrade_pct: pct,
                });
            }
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::typed::parse_library;
    use crate::liberty::typed::tests::{close, kit, HEADER};

    fn with_cell(cell: &str) -> (Group, Header) {
        let extra = r#"
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("constrained_first") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
"#;
        let text = format!("{}{extra}{cell}\n}}\n", HEADER.trim_end().strip_suffix('}').unwrap());
        parse_library(&text, "constraint.lib").unwrap()
    }

    /// A latch cell written by hand: setup and hold of D against GATE's
    /// fall (the second one with the constrained pin as variable_1), and
    /// GATE's min_pulse_width (one variable).
    const CELL: &str = r#"
    cell ("l") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.02, 0.6, 1.6");
                    values("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.02, 0.6, 1.6");
                    values("-0.1, -0.2, -0.3", "-0.4, -0.5, -0.6", "-0.7, -0.8, -0.9");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                rise_constraint ("constrained_first") {
                    index_1("0.02, 0.6");
                    index_2("0.01, 0.5, 1.5");
                    values("1, 2, 3", "4, 5, 6");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.17, 0.83, 2.5");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("del_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.5");
                    values("0.1, 0.2, 0.3", "0.4, 0.5, 0.6");
                }
            }
        }
    }"#;

    #[test]
    fn constraints_read_in_si_on_either_variable_order() {
        let (lib, h) = with_cell(CELL);
        let c = cell_constraints(&lib, &h, "l").unwrap();
        assert_eq!(c.len(), 3, "the delay group of Q is not a constraint");
        let kinds: Vec<(&str, &str, &str)> = c.iter().map(|x| (x.pin.as_str(), x.related_pin.as_str(), x.timing_type.as_str())).collect();
        assert_eq!(kinds, [("D", "GATE", "setup_falling"), ("D", "GATE", "hold_falling"), ("GATE", "GATE", "min_pulse_width")]);
        let s = c[0].rise_constraint.as_ref().unwrap();
        assert!(close(s.index_1[1], 0.5e-9) && close(s.index_2[1], 0.6e-9));
        assert!(close(s.values[2][0], 0.7e-9) && close(s.values[0][2], 0.3e-9));
        assert!(close(c[0].fall_constraint.as_ref().unwrap().values[1][2], -0.6e-9));
        // Constrained pin first: transposed onto (related, constrained).
        let hold = c[1].rise_constraint.as_ref().unwrap();
        assert!(c[1].fall_constraint.is_none());
        assert_eq!(hold.index_1.len(), 3);
        assert_eq!(hold.index_2.len(), 2);
        assert!(close(hold.index_1[2], 1.5e-9) && close(hold.index_2[1], 0.6e-9));
        assert!(close(hold.values[2][0], 3e-9) && close(hold.values[0][1], 4e-9), "{:?}", hold.values);
        // One variable: the related pin's transition, no second axis.
        let mpw = c[2].rise_constraint.as_ref().unwrap();
        assert!(mpw.index_2.is_empty());
        assert!(close(mpw.values[1][0], 0.83e-9));
        assert!(close(mpw.lookup(1.0e-9, 0.0), 0.5 * (0.83e-9 + 2.5e-9)));
    }

    #[test]
    fn garbled_constraint_groups_are_errors_naming_the_group() {
        let bad = |from: &str, to: &str| {
            let text = CELL.replacen(from, to, 1);
            assert_ne!(text, CELL);
            let (lib, h) = with_cell(&text);
            cell_constraints(&lib, &h, "l").unwrap_err().to_string()
        };
        let e = bad("related_pin : \"GATE\";\n                timing_type : \"hold_falling\";", "timing_type : \"hold_falling\";");
        assert!(e.contains("cell `l` pin `D` timing #2: a hold_falling group without related_pin"), "{e}");
        let e = bad("timing_type : \"setup_falling\";", "timing_type : \"setup_falling\"; rise_constraint (\"vio_3_3_1\") { values(\"1, 2, 3\", \"1, 2, 3\", \"1, 2, 3\"); }");
        assert!(e.contains("pin `D` timing #1: 2 rise_constraint tables, not one"), "{e}");
        let e = bad("rise_constraint (\"constraint_3_0_1\")", "rise_constraint (\"del_2_3\")");
        assert!(e.contains("pin `GATE` timing #1: rise_constraint: lu_table_template `del_2_3` variable_1 `input_net_transition` is neither"), "{e}");
        let e = bad("values(\"0.17, 0.83, 2.5\")", "values(\"0.17, 0.83\")");
        assert!(e.contains("values has 2 entries for an index_1 of 3"), "{e}");
        let e = bad("values(\"-0.1, -0.2, -0.3\"", "values(\"-0.1, x, -0.3\"");
        assert!(e.contains("fall_constraint: values row 1: `x` is not a number"), "{e}");
        let e = bad("index_2(\"0.02, 0.6, 1.6\");", "index_2(\"0.6, 0.02, 1.6\");");
        assert!(e.contains("index_2 is empty or not increasing"), "{e}");
        let e = bad("rise_constraint (\"vio_3_3_1\")", "rise_constraint (\"nokit_vio\")");
        assert!(e.contains("`nokit_vio` is not defined"), "{e}");
        let (lib, h) = with_cell(CELL);
        assert!(cell_constraints(&lib, &h, "nokit_latch").unwrap_err().to_string().contains("no cell `nokit_latch`"));
    }

    /// The kit's dlxtp_1: setup and hold of D on GATE's fall, both tables
    /// each; GATE's high pulse width, one variable.
    #[test]
    fn the_kit_latch_constraints_read() {
        let (lib, h) = kit();
        let c = cell_constraints(lib, h, "sky130_fd_sc_hd__dlxtp_1").unwrap();
        let kinds: Vec<(&str, &str, &str, bool, bool)> = c.iter().map(|x| (x.pin.as_str(), x.related_pin.as_str(), x.timing_type.as_str(), x.rise_constraint.is_some(), x.fall_constraint.is_some())).collect();
        assert_eq!(kinds, [("D", "GATE", "setup_falling", true, true), ("D", "GATE", "hold_falling", true, true), ("GATE", "GATE", "min_pulse_width", true, false)]);
        let s = c[0].rise_constraint.as_ref().unwrap();
        assert!(close(s.index_1[2], 1.5e-9) && close(s.index_2[0], 0.01e-9));
        assert!(close(s.values[0][0], 0.1948711e-9), "{}", s.values[0][0]);
        assert!(cell_constraints(lib, h, "sky130_fd_sc_hd__nand2_1").unwrap().is_empty());
    }
}
