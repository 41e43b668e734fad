//! A cell's pins, timing, internal power and leakage in SI units.
//!
//! Values convert with the library header (`typed::Header`): times with
//! time_unit, capacitances with capacitive_load_unit, leakage with
//! leakage_power_unit, internal energies with capacitive_load_unit x
//! voltage_unit^2. Tables come out over (input transition s, load F) in
//! whatever variable order their template declares.
use serde::{Deserialize, Serialize};

use super::ast::{Group, Value};
use super::error::LibertyError;
use super::typed::{lib_label, Header};
use crate::table::Table;

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PgPin {
    pub name: String,
    pub pg_type: Option<String>,
    pub voltage_name: Option<String>,
}

/// One timing arc group. Tables are in seconds over (input transition s,
/// output load F).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Timing {
    pub related_pin: String,
    pub timing_sense: Option<String>,
    pub timing_type: Option<String>,
    pub when: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
}

/// One internal_power group. Tables are energies in joules.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct InternalPower {
    pub related_pin: Option<String>,
    pub related_pg_pin: Option<String>,
    pub when: Option<String>,
    pub rise_power: Option<Table>,
    pub fall_power: Option<Table>,
}

/// One leakage_power group; value in watts.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct LeakagePower {
    pub when: Option<String>,
    pub related_pg_pin: Option<String>,
    pub value: f64,
}

/// A signal pin; capacitances in farads, max_transition in seconds.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub function: Option<String>,
    pub related_power_pin: Option<String>,
    pub related_ground_pin: Option<String>,
    pub timing: Vec<Timing>,
    pub internal_power: Vec<InternalPower>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Cell {
    pub name: String,
    /// As written (square microns in the kit).
    pub area: Option<f64>,
    /// Watts.
    pub cell_leakage_power: Option<f64>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
    pub leakage_power: Vec<LeakagePower>,
    /// The timing-constraint groups of its pins (liberty::constraint), in
    /// the order of the file: none in a combinational cell.
    #[serde(default)]
    pub constraints: Vec<super::constraint::Constraint>,
}

impl Cell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }
}

/// Where in a cell a value came from, for error messages.
struct Ctx<'a> {
    lib: &'a Group,
    header: &'a Header,
    path: String,
}

impl Ctx<'_> {
    fn err(&self, msg: impl std::fmt::Display) -> LibertyError {
        LibertyError::new(lib_label(self.lib), format!("{}: {msg}", self.path))
    }

    fn sub(&self, what: String) -> Ctx<'_> {
        Ctx {
            lib: self.lib,
            header: self.header,
            path: format!("{} {what}", self.path),
        }
    }

    fn text(&self, g: &Group, attr: &str) -> Result<Option<String>, LibertyError> {
        match g.attr(attr) {
            None => Ok(None),
            Some(Value::Str(s) | Value::Word(s)) => Ok(Some(s.clone())),
            Some(v) => Err(self.err(format!("{attr}: expected a string, found {v}"))),
        }
    }

    fn number(&self, g: &Group, attr: &str, unit: f64) -> Result<Option<f64>, LibertyError> {
        match g.attr(attr) {
            None => Ok(None),
            Some(Value::Number(x)) => Ok(Some(x * unit)),
            Some(v) => Err(self.err(format!("{attr}: expected a number, found {v}"))),
        }
    }

    fn table(
        &self,
        g: &Group,
        attr: &str,
        kind: &str,
        unit: f64,
    ) -> Result<Option<Table>, LibertyError> {
        match g.groups(attr).next() {
            None => Ok(None),
            Some(t) => read_table(self.lib, self.header, t, kind, unit)
                .map(Some)
                .map_err(|m| self.err(format!("{attr}: {m}"))),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Axis {
    Transition,
    Load,
}

fn axis_of(variable: &str) -> Option<Axis> {
    match variable {
        "input_net_transition" | "input_transition_time" => Some(Axis::Transition),
        "total_output_net_capacitance" => Some(Axis::Load),
        _ => None,
    }
}

/// The numbers of an index or values row: quoted comma lists or bare numbers.
pub(crate) fn numbers(vals: &[Value]) -> Result<Vec<f64>, String> {
    let mut out = Vec::new();
    for v in vals {
        match v {
            Value::Number(x) => out.push(*x),
            Value::Str(s) => {
                for piece in s.split(',') {
                    let p = piece.trim();
                    out.push(
                        p.parse::<f64>()
                            .ok()
                            .filter(|x| x.is_finite())
                            .ok_or_else(|| format!("`{p}` is not a number in \"{s}\""))?,
                    );
                }
            }
            Value::Word(w) => return Err(format!("`{w}` is not a number")),
        }
    }
    Ok(out)
}

fn increasing(name: &str, xs: &[f64]) -> Result<(), String> {
    if xs.is_empty() {
        return Err(format!("{name} is empty"));
    }
    match xs.windows(2).position(|w| w[1] <= w[0]) {
        Some(k) => Err(format!("{name} is not increasing at entry {}", k + 2)),
        None => Ok(()),
    }
}

/// Reads a table group (e.g. `cell_rise ("del_1_7_7") { ... }`) into a Table
/// over (input transition s, load F), values scaled by `unit`. The variable
/// order comes from the named template of kind `kind`
/// (lu_table_template or power_lut_template); a table with the load as
/// variable_1 is transposed. A one-variable table has an empty other axis
/// and a length-1 dimension for it in `values`.
pub fn read_table(
    lib: &Group,
    header: &Header,
    g: &Group,
    kind: &str,
    unit: f64,
) -> Result<Table, String> {
    let rows: Vec<&[Value]> = g.complexes("values").collect();
    if rows.len() != 1 {
        return Err(format!("{} values attributes, expected 1", rows.len()));
    }
    let rows = rows[0];
    let name = g.arg();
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
        .group(kind, name)
        .ok_or_else(|| format!("{kind} `{name}` is not defined in the library"))?;
    if tmpl.attr("variable_3").is_some() {
        return Err(format!(
            "{kind} `{name}` has a variable_3; only 1- and 2-variable tables are read"
        ));
    }
    let mut axes = Vec::new();
    for k in 1..=2 {
        let var = format!("variable_{k}");
        match tmpl.attr(&var) {
            None => break,
            Some(Value::Str(v) | Value::Word(v)) => {
                axes.push(axis_of(v).ok_or_else(|| format!("{kind} `{name}` {var} `{v}` is neither input_net_transition nor total_output_net_capacitance"))?)
            }
            Some(v) => return Err(format!("{kind} `{name}` {var}: expected a variable name, found {v}")),
        }
    }
    if axes.is_empty() {
        return Err(format!("{kind} `{name}` has no variable_1"));
    }
    if axes.len() == 2 && axes[0] == axes[1] {
        return Err(format!(
            "{kind} `{name}` has both variables on the same axis ({:?})",
            axes[0]
        ));
    }
    // The table's own index overrides the template's.
    let mut index = Vec::new();
    for k in 1..=axes.len() {
        let key = format!("index_{k}");
        let vals = g
            .complex(&key)
            .or_else(|| tmpl.complex(&key))
            .ok_or_else(|| format!("no {key} in the table or its template"))?;
        let xs = numbers(vals).map_err(|m| format!("{key}: {m}"))?;
        increasing(&key, &xs)?;
        index.push(xs);
    }
    if g.complex(&format!("index_{}", axes.len() + 1)).is_some() {
        return Err(format!(
            "index_{} given for a {}-variable template `{name}`",
            axes.len() + 1,
            axes.len()
        ));
    }
    let grid: Vec<Vec<f64>> = if axes.len() == 1 {
        let v = numbers(rows).map_err(|m| format!("values: {m}"))?;
        if v.len() != index[0].len() {
            return Err(format!(
                "values has {} entries for an index_1 of {}",
                v.len(),
                index[0].len()
            ));
        }
        vec![v]
    } else {
        let mut grid = Vec::with_capacity(rows.len());
        for (r, row) in rows.iter().enumerate() {
            let v = numbers(std::slice::from_ref(row))
                .map_err(|m| format!("values row {}: {m}", r + 1))?;
            if v.len() != index[1].len() {
                return Err(format!(
                    "values row {} has {} entries for an index_2 of {}",
                    r + 1,
                    v.len(),
                    index[1].len()
                ));
            }
            grid.push(v);
        }
        if grid.len() != index[0].len() {
            return Err(format!(
                "values has {} rows for an index_1 of {}",
                grid.len(),
                index[0].len()
            ));
        }
        grid
    };
    let scale = |a: Axis, xs: &[f64]| -> Vec<f64> {
        let u = match a {
            Axis::Transition => header.time_unit,
            Axis::Load => header.capacitive_load_unit,
        };
        xs.iter().map(|x| x * u).collect()
    };
    let t = match axes.as_slice() {
        [Axis::Transition] => Table::new(
            scale(Axis::Transition, &index[0]),
            vec![],
            grid[0].iter().map(|v| vec![*v]).collect(),
        ),
        [Axis::Load] => Table::new(vec![], scale(Axis::Load, &index[0]), grid),
        [Axis::Transition, Axis::Load] => Table::new(
            scale(Axis::Transition, &index[0]),
            scale(Axis::Load, &index[1]),
            grid,
        ),
        _ => {
            let transposed = (0..index[1].len())
                .map(|j| grid.iter().map(|row| row[j]).collect())
                .collect();
            Table::new(
                scale(Axis::Transition, &index[1]),
                scale(Axis::Load, &index[0]),
                transposed,
            )
        }
    };
    Ok(t.map(|v| v * unit))
}

const TIMING_TEMPLATE: &str = "lu_table_template";
const POWER_TEMPLATE: &str = "power_lut_template";

fn read_timing(c: &Ctx<'_>, g: &Group) -> Result<Timing, LibertyError> {
    let related_pin = c
        .text(g, "related_pin")?
        .ok_or_else(|| c.err("timing group without related_pin"))?;
    let c = c.sub(format!("timing (related_pin {related_pin})"));
    let t = c.header.time_unit;
    Ok(Timing {
        timing_sense: c.text(g, "timing_sense")?,
        timing_type: c.text(g, "timing_type")?,
        when: c.text(g, "when")?,
        cell_rise: c.table(g, "cell_rise", TIMING_TEMPLATE, t)?,
        cell_fall: c.table(g, "cell_fall", TIMING_TEMPLATE, t)?,
        rise_transition: c.table(g, "rise_transition", TIMING_TEMPLATE, t)?,
        fall_transition: c.table(g, "fall_transition", TIMING_TEMPLATE, t)?,
        related_pin,
    })
}

fn read_internal_power(c: &Ctx<'_>, g: &Group) -> Result<InternalPower, LibertyError> {
    let related_pin = c.text(g, "related_pin")?;
    let c = c.sub(format!(
        "internal_power (related_pin {})",
        related_pin.as_deref().unwrap_or("-")
    ));
    let e = c.header.energy_unit;
    Ok(InternalPower {
        related_pg_pin: c.text(g, "related_pg_pin")?,
        when: c.text(g, "when")?,
        rise_power: c.table(g, "rise_power", POWER_TEMPLATE, e)?,
        fall_power: c.table(g, "fall_power", POWER_TEMPLATE, e)?,
        related_pin,
    })
}

fn read_pin(c: &Ctx<'_>, g: &Group, name: &str) -> Result<Pin, LibertyError> {
    let c = c.sub(format!("pin `{name}`"));
    let (cap, time) = (c.header.capacitive_load_unit, c.header.time_unit);
    Ok(Pin {
        name: name.to_string(),
        direction: c
            .text(g, "direction")?
            .ok_or_else(|| c.err("direction: missing"))?,
        capacitance: c.number(g, "capacitance", cap)?,
        rise_capacitance: c.number(g, "rise_capacitance", cap)?,
        fall_capacitance: c.number(g, "fall_capacitance", cap)?,
        max_capacitance: c.number(g, "max_capacitance", cap)?,
        max_transition: c.number(g, "max_transition", time)?,
        function: c.text(g, "function")?,
        related_power_pin: c.text(g, "related_power_pin")?,
        related_ground_pin: c.text(g, "related_ground_pin")?,
        timing: g
            .groups("timing")
            .map(|t| read_timing(&c, t))
            .collect::<Result<_, _>>()?,
        internal_power: g
            .groups("internal_power")
            .map(|p| read_internal_power(&c, p))
            .collect::<Result<_, _>>()?,
    })
}

impl Cell {
    /// Reads a `cell` group of `lib` in SI units.
    pub fn read(lib: &Group, header: &Header, g: &Group) -> Result<Cell, LibertyError> {
        let c = Ctx {
            lib,
            header,
            path: format!("cell `{}`", g.arg()),
        };
        let mut pins = Vec::new();
        for p in g.groups("pin") {
            if p.args.is_empty() {
                return Err(c.err("pin group without a name"));
            }
            // `pin (A, B) { ... }` declares several pins alike.
            for name in &p.args {
                pins.push(read_pin(&c, p, name)?);
            }
        }
        let mut pg_pins = Vec::new();
        for p in g.groups("pg_pin") {
            let pc = c.sub(format!("pg_pin `{}`", p.arg()));
            pg_pins.push(PgPin {
                name: p.arg().to_string(),
                pg_type: pc.text(p, "pg_type")?,
                voltage_name: pc.text(p, "voltage_name")?,
            });
        }
        let mut leakage_power = Vec::new();
        for (k, l) in g.groups("leakage_power").enumerate() {
            let lc = c.sub(format!("leakage_power #{}", k + 1));
            leakage_power.push(LeakagePower {
                when: lc.text(l, "when")?,
                related_pg_pin: lc.text(l, "related_pg_pin")?,
                value: lc
                    .number(l, "value", header.leakage_power_unit)?
                    .ok_or_else(|| lc.err("value: missing"))?,
            });
        }
        Ok(Cell {
            name: g.arg().to_string(),
            area: c.number(g, "area", 1.0)?,
            cell_leakage_power: c.number(g, "cell_leakage_power", header.leakage_power_unit)?,
            pg_pins,
            pins,
            leakage_power,
            constraints: super::constraint::cell_constraints(lib, header, g.arg())?,
        })
    }
}

/// The `cell (name)` group of a library.
pub fn find_cell<'a>(lib: &'a Group, name: &str) -> Result<&'a Group, LibertyError> {
    lib.group("cell", name)
        .ok_or_else(|| LibertyError::new(lib_label(lib), format!("no cell `{name}`")))
}

/// Finds and reads one cell in SI units.
pub fn read_cell(lib: &Group, header: &Header, name: &str) -> Result<Cell, LibertyError> {
    Cell::read(lib, header, find_cell(lib, name)?)
}

/// The cell's own index_1 (input transition, s) and index_2 (total output
/// net capacitance, F), from its first cell_rise table. The load index is
/// sized per cell, so each cell is asked for its own.
pub fn cell_grid(lib: &Group, cell: &str) -> Result<(Vec<f64>, Vec<f64>), LibertyError> {
    let header = Header::from_library(lib)?;
    let g = find_cell(lib, cell)?;
    let err = |m: String| LibertyError::new(lib_label(lib), format!("cell `{cell}`: {m}"));
    let table = g
        .groups("pin")
        .flat_map(|p| p.groups("timing"))
        .find_map(|t| t.groups("cell_rise").next())
        .ok_or_else(|| err("no cell_rise table".to_string()))?;
    let t = read_table(lib, &header, table, TIMING_TEMPLATE, header.time_unit)
        .map_err(|m| err(format!("cell_rise: {m}")))?;
    if t.index_1.is_empty() || t.index_2.is_empty() {
        return Err(err(
            "the cell_rise table lacks a transition or a load axis".to_string()
        ));
    }
    Ok((t.index_1, t.index_2))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::typed::parse_library;
    use crate::liberty::typed::tests::{close, kit, HEADER};

    /// HEADER with a cell appended before the library's closing brace.
    fn with_cell(cell: &str) -> (Group, Header) {
        let text = format!(
            "{}{cell}\n}}\n",
            HEADER.trim_end().strip_suffix('}').unwrap()
        );
        parse_library(&text, "cell.lib").unwrap()
    }

    const CELL: &str = r#"
    cell ("c") {
        area : 3.75;
        cell_leakage_power : 2.5;
        leakage_power () { value : 2.0; when : "A"; related_pg_pin : "VPWR"; }
        leakage_power () { value : 3.0; when : "!A"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
            internal_power () {
                rise_power ("power_inputs_1") { index_1("0.01, 1.5"); values("0.5, 0.7"); }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.5");
                    values("1, 2, 3", "4, 5, 6");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.5");
                    values("0.1, 0.2, 0.3", "0.4, 0.5, 0.6");
                }
                cell_fall ("load_first") {
                    index_1("0.0005, 0.01, 0.5");
                    index_2("0.01, 1.5");
                    values("0.1, 0.4", "0.2, 0.5", "0.3, 0.6");
                }
            }
        }
    }"#;

    #[test]
    fn cell_values_in_si() {
        let (lib, h) = with_cell(CELL);
        let c = read_cell(&lib, &h, "c").unwrap();
        assert!(close(c.cell_leakage_power.unwrap(), 2.5e-9));
        assert_eq!(c.leakage_power.len(), 2);
        assert!(close(c.leakage_power[0].value, 2e-9) && close(c.leakage_power[1].value, 3e-9));
        assert_eq!(c.leakage_power[0].when.as_deref(), Some("A"));
        assert_eq!(c.leakage_power[0].related_pg_pin.as_deref(), Some("VPWR"));
        assert_eq!(c.pg_pins[0].pg_type.as_deref(), Some("primary_power"));
        let a = c.pin("A").unwrap();
        assert_eq!(a.direction, "input");
        assert!(close(a.capacitance.unwrap(), 2e-15));
        assert!(
            close(a.rise_capacitance.unwrap(), 2.1e-15)
                && close(a.fall_capacitance.unwrap(), 1.9e-15)
        );
        // A one-variable input-power table: empty load axis.
        let rp = a.internal_power[0].rise_power.as_ref().unwrap();
        assert_eq!(rp.index_2, Vec::<f64>::new());
        assert_eq!(rp.values.len(), 2);
        assert!(close(rp.values[1][0], 0.7e-12));
        let y = c.pin("Y").unwrap();
        assert_eq!(y.function.as_deref(), Some("(!A)"));
        assert_eq!(y.related_power_pin.as_deref(), Some("VPWR"));
        let p = y.internal_power[0].rise_power.as_ref().unwrap();
        assert!(close(p.values[1][2], 6e-12), "energy in J from pJ");
        assert!(close(p.index_2[2], 0.5e-12));
        let t = &y.timing[0];
        assert_eq!(
            (t.related_pin.as_str(), t.timing_sense.as_deref()),
            ("A", Some("negative_unate"))
        );
        let rise = t.cell_rise.as_ref().unwrap();
        assert!(close(rise.index_1[1], 1.5e-9) && close(rise.index_2[0], 0.5e-15));
        assert!(close(rise.values[1][0], 0.4e-9) && close(rise.values[0][2], 0.3e-9));
        // The load-first template is transposed into the same table.
        let fall = t.cell_fall.as_ref().unwrap();
        assert_eq!(fall.index_1, rise.index_1);
        assert_eq!(fall.index_2, rise.index_2);
        for (i, j, v) in rise.iter_points() {
            assert!(close(fall.values[i][j], v), "({i},{j})");
        }
        assert!(read_cell(&lib, &h, "nokit_cell")
            .unwrap_err()
            .to_string()
            .contains("no cell `nokit_cell`"));
        let (i1, i2) = cell_grid(&lib, "c").unwrap();
        assert_eq!((i1, i2), (rise.index_1.clone(), rise.index_2.clone()));
    }

    #[test]
    fn table_errors_name_cell_pin_and_table() {
        let bad = |from: &str, to: &str| {
            let text = CELL.replacen(from, to, 1);
            assert_ne!(text, CELL);
            let (lib, h) = with_cell(&text);
            read_cell(&lib, &h, "c").unwrap_err().to_string()
        };
        let e = bad("cell_rise (\"del_2_3\")", "cell_rise (\"vio_3_3_1\")");
        assert!(e.contains("cell `c` pin `Y` timing (related_pin A): cell_rise: lu_table_template `vio_3_3_1` variable_1 `related_pin_transition`"), "{e}");
        let e = bad("cell_rise (\"del_2_3\")", "cell_rise (\"nokit_tmpl\")");
        assert!(e.contains("`nokit_tmpl` is not defined"), "{e}");
        let e = bad(
            "values(\"0.1, 0.2, 0.3\", \"0.4, 0.5, 0.6\")",
            "values(\"0.1, 0.2\", \"0.4, 0.5, 0.6\")",
        );
        assert!(
            e.contains("values row 1 has 2 entries for an index_2 of 3"),
            "{e}"
        );
        let e = bad(
            "values(\"0.1, 0.2, 0.3\", \"0.4, 0.5, 0.6\")",
            "values(\"0.1, 0.2, 0.3\")",
        );
        assert!(e.contains("1 rows for an index_1 of 2"), "{e}");
        let e = bad(
            "index_2(\"0.0005, 0.01, 0.5\");\n                    values(\"0.1",
            "index_2(\"0.0005, 0.5, 0.01\");\n                    values(\"0.1",
        );
        assert!(e.contains("index_2 is not increasing"), "{e}");
        let e = bad(
            "values(\"1, 2, 3\", \"4, 5, 6\")",
            "values(\"1, 2, x\", \"4, 5, 6\")",
        );
        assert!(
            e.contains(
                "internal_power (related_pin A): rise_power: values row 1: `x` is not a number"
            ),
            "{e}"
        );
        let e = bad("capacitance : 0.002;", "capacitance : \"0.002\";");
        assert!(e.contains("pin `A`: capacitance: expected a number"), "{e}");
        let e = bad("direction : \"input\";", "");
        assert!(e.contains("pin `A`: direction: missing"), "{e}");
        let e = bad("value : 3.0;", "");
        assert!(e.contains("leakage_power #2: value: missing"), "{e}");
    }

    #[test]
    fn kit_grids_are_per_cell() {
        let (lib, _) = kit();
        let (i1, i2) = cell_grid(lib, "sky130_fd_sc_hd__inv_4").unwrap();
        assert!(close(i2[0], 0.0005e-12), "{}", i2[0]);
        assert!(
            close(*i2.last().unwrap(), 0.5630590e-12),
            "{}",
            i2.last().unwrap()
        );
        assert!(close(i1[0], 0.01e-9) && close(*i1.last().unwrap(), 1.5e-9));
        let (n1, n2) = cell_grid(lib, "sky130_fd_sc_hd__nand3_1").unwrap();
        assert_eq!(n1, i1);
        assert_ne!(n2, i2);
        assert!(cell_grid(lib, "nokit_inv").is_err());
    }

    #[test]
    fn kit_cell_reads_in_si() {
        let (lib, h) = kit();
        let c = read_cell(lib, h, "sky130_fd_sc_hd__inv_4").unwrap();
        assert!(close(
            c.pin("A").unwrap().capacitance.unwrap(),
            0.009004e-12
        ));
        assert!(close(c.cell_leakage_power.unwrap(), 0.004462733e-9));
        let y = c.pin("Y").unwrap();
        let t = &y.timing[0];
        assert!(close(
            t.cell_rise.as_ref().unwrap().values[0][0],
            0.0190114e-9
        ));
        let p = &y.internal_power[0];
        assert!(close(
            p.fall_power.as_ref().unwrap().values[0][0],
            -0.0084514e-12
        ));
        // Every cell of the kit reads.
        for g in lib.groups("cell") {
            Cell::read(lib, h, g).unwrap_or_else(|e| panic!("{e}"));
        }
    }
}
