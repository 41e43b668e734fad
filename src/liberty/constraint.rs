//! Timing constraints of a sequential cell: the timing groups whose
//! timing_type is a setup, hold or min_pulse_width check, with their
//! rise_constraint and fall_constraint tables over the related pin's
//! transition (index_1) and the constrained pin's (index_2), in seconds.
use super::ast::{Group, Value};
use super::cell::{find_cell, numbers};
use super::error::LibertyError;
use super::typed::{lib_label, Header};
use crate::table::Table;

/// One constraint group of a pin.
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Constraint {
    /// The constrained pin (the pin group it sits in).
    pub pin: String,
    pub related_pin: String,
    pub related_output_pin: Option<String>,
    pub timing_type: String,
    /// Over (related pin transition s, constrained pin transition s); a
    /// one-variable table has an empty index_2 and one value per row.
    pub rise_constraint: Option<Table>,
    pub fall_constraint: Option<Table>,
    pub violation_delay_degrade_pct: Option<f64>,
}

/// The timing types read as constraints.
pub const CONSTRAINT_TYPES: [&str; 5] = ["setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width"];

#[derive(Clone, Copy, PartialEq, Debug)]
enum Axis {
    Related,
    Constrained,
}

/// A rise_constraint or fall_constraint group in seconds. Its template
/// (lu_table_template) names the variables; index_1 of the result is the
/// related pin's transition, index_2 the constrained pin's (a template
/// with them the other way round is transposed).
pub fn read_constraint_table(lib: &Group, header: &Header, g: &Group) -> Result<Table, String> {
    let name = g.arg();
    let tmpl = lib.group("lu_table_template", name).ok_or_else(|| format!("lu_table_template `{name}` is not defined in the library"))?;
    if tmpl.attr("variable_3").is_some() {
        return Err(format!("lu_table_template `{name}` has a variable_3; only 1- and 2-variable constraint tables are read"));
    }
    let mut axes = Vec::new();
    for k in 1..=2 {
        match tmpl.attr(&format!("variable_{k}")) {
            None => break,
            Some(Value::Str(v) | Value::Word(v)) => axes.push(match v.as_str() {
                "related_pin_transition" => Axis::Related,
                "constrained_pin_transition" => Axis::Constrained,
                other => return Err(format!("lu_table_template `{name}` variable_{k} `{other}` is neither related_pin_transition nor constrained_pin_transition")),
            }),
            Some(v) => return Err(format!("lu_table_template `{name}` variable_{k}: expected a variable name, found {v}")),
        }
    }
    if axes.is_empty() {
        return Err(format!("lu_table_template `{name}` has no variable_1"));
    }
    if axes.len() == 2 && axes[0] == axes[1] {
        return Err(format!("lu_table_template `{name}` has both variables on one axis"));
    }
    let mut index = Vec::new();
    for k in 1..=axes.len() {
        let key = format!("index_{k}");
        let vals = g.complex(&key).or_else(|| tmpl.complex(&key)).ok_or_else(|| format!("no {key} in the table or its template"))?;
        let xs = numbers(vals).map_err(|m| format!("{key}: {m}"))?;
        if xs.is_empty() || xs.windows(2).any(|w| w[1] <= w[0]) {
            return Err(format!("{key} is empty or not increasing"));
        }
        index.push(xs.iter().map(|x| x * header.time_unit).collect::<Vec<f64>>());
    }
    let rows: Vec<&[Value]> = g.complexes("values").collect();
    if rows.len() != 1 {
        return Err(format!("{} values attributes, expected 1", rows.len()));
    }
    let mut grid = Vec::new();
    if axes.len() == 1 {
        let v = numbers(rows[0]).map_err(|m| format!("values: {m}"))?;
        if v.len() != index[0].len() {
            return Err(format!("values has {} entries for an index_1 of {}", v.len(), index[0].len()));
        }
        grid.push(v);
    } else {
        for (r, row) in rows[0].iter().enumerate() {
            let v = numbers(std::slice::from_ref(row)).map_err(|m| format!("values row {}: {m}", r + 1))?;
            if v.len() != index[1].len() {
                return Err(format!("values row {} has {} entries for an index_2 of {}", r + 1, v.len(), index[1].len()));
            }
            grid.push(v);
        }
        if grid.len() != index[0].len() {
            return Err(format!("values has {} rows for an index_1 of {}", grid.len(), index[0].len()));
        }
    }
    let t = header.time_unit;
    Ok(match axes.as_slice() {
        [Axis::Related] => Table::new(index[0].clone(), vec![], grid[0].iter().map(|v| vec![v * t]).collect()),
        [Axis::Constrained] => Table::new(vec![], index[0].clone(), vec![grid[0].iter().map(|v| v * t).collect()]),
        [Axis::Related, Axis::Constrained] => Table::new(index[0].clone(), index[1].clone(), grid.iter().map(|r| r.iter().map(|v| v * t).collect()).collect()),
        _ => Table::new(index[1].clone(), index[0].clone(), (0..index[1].len()).map(|j| grid.iter().map(|r| r[j] * t).collect()).collect()),
    })
}

/// Every constraint group (CONSTRAINT_TYPES) on the pins of `cell`, in the
/// order of the file.
pub fn cell_constraints(lib: &Group, header: &Header, cell: &str) -> Result<Vec<Constraint>, LibertyError> {
    let g = find_cell(lib, cell)?;
    let err = |m: String| LibertyError::new(lib_label(lib), format!("cell `{cell}`: {m}"));
    let mut out = Vec::new();
    for p in g.groups("pin") {
        for t in p.groups("timing") {
            let text = |a: &str| t.attr(a).and_then(Value::as_str).map(str::to_string);
            let Some(tt) = text("timing_type") else { continue };
            if !CONSTRAINT_TYPES.contains(&tt.as_str()) {
                continue;
            }
            let at = format!("pin `{}` timing ({tt})", p.arg());
            let related_pin = text("related_pin").ok_or_else(|| err(format!("{at}: no related_pin")))?;
            let table = |k: &str| -> Result<Option<Table>, LibertyError> {
                match t.groups(k).next() {
                    None => Ok(None),
                    Some(g) => read_constraint_table(lib, header, g).map(Some).map_err(|m| err(format!("{at} {k}: {m}"))),
                }
            };
            let pct = match t.attr("violation_delay_degrade_pct") {
                None => None,
                Some(Value::Number(x)) => Some(*x),
                Some(v @ (Value::Str(s) | Value::Word(s))) => Some(s.trim().parse::<f64>().map_err(|_| err(format!("{at}: violation_delay_degrade_pct {v} is not a number")))?),
            };
            for name in &p.args {
                out.push(Constraint {
                    pin: name.clone(),
                    related_pin: related_pin.clone(),
                    related_output_pin: text("related_output_pin"),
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

    const LIB: &str = r#"library (t) {
  time_unit : "1ns"; voltage_unit : "1V"; leakage_power_unit : "1nW"; current_unit : "1mA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50; output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1; switching_power_split_model : "true"; nom_voltage : 1.8; nom_temperature : 25; nom_process : 1;
  lu_table_template (v2) { variable_1 : related_pin_transition; variable_2 : constrained_pin_transition; index_1 ("1, 2"); index_2 ("1, 2, 3"); }
  lu_table_template (v2t) { variable_1 : constrained_pin_transition; variable_2 : related_pin_transition; index_1 ("1, 2, 3"); index_2 ("1, 2"); }
  lu_table_template (c1) { variable_1 : related_pin_transition; index_1 ("1, 2"); }
  cell (x) {
    pin (D) { direction : input;
      timing () { related_pin : "G"; timing_type : setup_falling; violation_delay_degrade_pct : 10;
        rise_constraint (v2) { index_1 ("0.1, 0.2"); index_2 ("0.1, 0.5, 1"); values ("1, 2, 3", "4, 5, 6"); }
        fall_constraint (v2t) { index_1 ("0.1, 0.5, 1"); index_2 ("0.1, 0.2"); values ("1, 4", "2, 5", "3, 6"); } }
      timing () { related_pin : "G"; timing_type : combinational; }
    }
    pin (G) { direction : input;
      timing () { related_pin : "G"; related_output_pin : "Q"; timing_type : min_pulse_width;
        rise_constraint (c1) { index_1 ("0.1, 0.2"); values ("0.5, -0.25"); } }
    }
  }
}"#;

    /// Both variable orders give the same table (index_1 the related pin's
    /// transition), in seconds; other timing types are not constraints; a
    /// one-variable table is one value per row.
    #[test]
    fn reads_constraint_tables_in_either_variable_order() {
        let (lib, h) = crate::liberty::parse_library(LIB, "t").unwrap();
        let c = cell_constraints(&lib, &h, "x").unwrap();
        assert_eq!(c.len(), 2);
        let r = c[0].rise_constraint.as_ref().unwrap();
        assert_eq!(c[0].fall_constraint.as_ref().unwrap(), r);
        assert!((r.index_1[0] - 0.1e-9).abs() < 1e-21 && (r.index_1[1] - 0.2e-9).abs() < 1e-21, "{:?}", r.index_1);
        assert_eq!(r.index_2.len(), 3);
        assert!((r.values[1][2] - 6e-9).abs() < 1e-21 && (r.values[0][1] - 2e-9).abs() < 1e-21);
        assert_eq!((c[0].pin.as_str(), c[0].related_pin.as_str(), c[0].timing_type.as_str(), c[0].violation_delay_degrade_pct), ("D", "G", "setup_falling", Some(10.0)));
        let m = &c[1];
        assert_eq!((m.timing_type.as_str(), m.related_output_pin.as_deref()), ("min_pulse_width", Some("Q")));
        let t = m.rise_constraint.as_ref().unwrap();
        assert_eq!(t.values.len(), 2);
        assert!((t.values[1][0] + 0.25e-9).abs() < 1e-21 && t.index_2.is_empty());
        // A garbled value, a missing template: errors naming the group.
        let e = cell_constraints(&crate::liberty::parse_library(&LIB.replace("\"0.5, -0.25\"", "\"0.5, x\""), "t").unwrap().0, &h, "x").unwrap_err().to_string();
        assert!(e.contains("pin `G` timing (min_pulse_width) rise_constraint") && e.contains("`x` is not a number"), "{e}");
        let e = cell_constraints(&crate::liberty::parse_library(&LIB.replace("rise_constraint (c1)", "rise_constraint (c9)"), "t").unwrap().0, &h, "x").unwrap_err().to_string();
        assert!(e.contains("`c9` is not defined"), "{e}");
    }
}
