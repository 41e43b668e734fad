//! Liberty for predicted cells, one library file per cell. Units, thresholds
//! and nominal conditions are those read from the shipped sky130_fd_sc_hd tt
//! header, so our tables and the kit's mean the same thing; every number in
//! a table comes from our own runs or the fitted surrogate.
use crate::cells::CellDef;
use crate::validate::entry::{input_power_left_out, leakage_left_out, power_left_out, timing_left_out, Exclusion};
use crate::liberty::ast::format_number;
use crate::liberty::{Group, Header, Value};
use crate::sim::constraint::CellConstraints;
use crate::sim::result::CellResult;
use crate::table::Table;

pub const DELAY_TEMPLATE: &str = "del_1_7_7";
pub const POWER_TEMPLATE: &str = "power_outputs_1";
/// The kit's template of input-pin power: one variable, the input
/// transition.
pub const INPUT_POWER_TEMPLATE: &str = "power_inputs_1";

fn s(v: &str) -> Value {
    Value::Str(v.to_string())
}
fn n(v: f64) -> Value {
    Value::Number(v)
}
fn w(v: &str) -> Value {
    Value::Word(v.to_string())
}

fn list(v: &[f64], scale: f64) -> Value {
    Value::Str(v.iter().map(|x| format_number(x / scale)).collect::<Vec<_>>().join(", "))
}

/// The corner every library of the project is named by, spelt as the kit
/// spells it (its tt file sky130_fd_sc_hd__tt_025C_1v80.lib and that
/// file's operating_conditions): written once here; the merged library's
/// name (the Makefile's, `merge`'s default, the gates') is built from it,
/// and `corner_name` of the kit's header must give it (`library_name`
/// refuses a header that does not).
macro_rules! corner {
    () => {
        "tt_025C_1v80"
    };
}
pub(crate) use corner;
pub const CORNER: &str = corner!();
/// The merged nominal library: its name, and its file under <out>/lib (the
/// Makefile's MERGED; a test reads the Makefile).
pub const MERGED_LIB_NAME: &str = concat!("irsmith_", corner!());
pub const MERGED_LIB_FILE: &str = concat!("irsmith_", corner!(), ".lib");

/// The operating-conditions name the kit uses for this corner: the
/// temperature in three digits (`n` for a minus sign), the voltage with two
/// decimals, `v` for the point (25 C, 1.8 V: tt_025C_1v80).
pub fn corner_name(h: &Header) -> String {
    let t = h.nom_temperature.round() as i64;
    let t = if t < 0 { format!("n{}", -t) } else { format!("{t:03}") };
    let v = format!("{:.2}", h.nom_voltage).replace('.', "v");
    format!("tt_{t}C_{v}")
}

/// The library name of one cell's file: irsmith_<cell>_<corner>, and
/// `_<variant>` after it for a variant point. The header's corner must be
/// CORNER, the one the merged library is named by.
pub fn library_name(cell: &str, h: &Header, variant: Option<&str>) -> Result<String, String> {
    let corner = corner_name(h);
    if corner != CORNER {
        return Err(format!("the kit's header is of corner {corner}, but the libraries are named for {CORNER}"));
    }
    Ok(match variant {
        Some(v) => format!("irsmith_{cell}_{corner}_{v}"),
        None => format!("irsmith_{cell}_{corner}"),
    })
}

fn template(kind: &str, name: &str, n1: usize, n2: usize, power: bool) -> Group {
    let mut g = Group::new(kind, &[name]);
    g.push_attr("variable_1", w("input_net_transition"));
    g.push_attr("variable_2", w("total_output_net_capacitance"));
    if power {
        // power_lut_template takes the kit's variable name for the slew axis.
        g.items.clear();
        g.push_attr("variable_1", w("input_transition_time"));
        g.push_attr("variable_2", w("total_output_net_capacitance"));
    }
    let idx = |k: usize| Value::Str((1..=k).map(|i| i.to_string()).collect::<Vec<_>>().join(", "));
    g.push_complex("index_1", vec![idx(n1)]);
    g.push_complex("index_2", vec![idx(n2)]);
    g
}

/// The library header: units, thresholds, operating conditions, voltage
/// maps and templates.
pub fn library_header(name: &str, h: &Header, n1: usize, n2: usize) -> Group {
    let mut lib = Group::new("library", &[name]);
    lib.push_complex("technology", vec![w("cmos")]);
    lib.push_attr("delay_model", w("table_lookup"));
    lib.push_attr("time_unit", s(&unit_text(h.time_unit, "s")));
    lib.push_attr("voltage_unit", s(&unit_text(h.voltage_unit, "V")));
    lib.push_attr("leakage_power_unit", s(&unit_text(h.leakage_power_unit, "W")));
    lib.push_attr("current_unit", s(&unit_text(h.current_unit, "A")));
    lib.push_complex("capacitive_load_unit", vec![n(1.0), w(&cap_unit_word(h.capacitive_load_unit))]);
    lib.push_attr("nom_process", n(h.nom_process));
    lib.push_attr("nom_temperature", n(h.nom_temperature));
    lib.push_attr("nom_voltage", n(h.nom_voltage / h.voltage_unit));
    for (k, v) in [
        ("input_threshold_pct_rise", h.input_threshold_pct_rise),
        ("input_threshold_pct_fall", h.input_threshold_pct_fall),
        ("output_threshold_pct_rise", h.output_threshold_pct_rise),
        ("output_threshold_pct_fall", h.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", h.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", h.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", h.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", h.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", h.slew_derate_from_library),
    ] {
        lib.push_attr(k, n(v));
    }
    lib.push_attr("switching_power_split_model", s(if h.switching_power_split_model { "true" } else { "false" }));
    lib.push_attr("default_cell_leakage_power", n(0.0));
    lib.push_attr("default_fanout_load", n(1.0));
    lib.push_attr("default_inout_pin_cap", n(0.0));
    lib.push_attr("default_input_pin_cap", n(0.0));
    lib.push_attr("default_output_pin_cap", n(0.0));
    lib.push_attr("default_max_transition", n(1.5e-9 / h.time_unit));
    let oc = corner_name(h);
    lib.push_attr("default_operating_conditions", s(&oc));
    let mut g = Group::new("operating_conditions", &[&oc]);
    g.push_attr("voltage", n(h.nom_voltage / h.voltage_unit));
    g.push_attr("process", n(h.nom_process));
    g.push_attr("temperature", n(h.nom_temperature));
    g.push_attr("tree_type", s("balanced_tree"));
    lib.push_group(g);
    let vdd = h.nom_voltage / h.voltage_unit;
    for (name, v) in [("VGND", 0.0), ("VNB", 0.0), ("VPB", vdd), ("VPWR", vdd)] {
        lib.push_complex("voltage_map", vec![s(name), n(v)]);
    }
    lib.push_group(template("lu_table_template", DELAY_TEMPLATE, n1, n2, false));
    lib.push_group(template("power_lut_template", POWER_TEMPLATE, n1, n2, true));
    let mut g = Group::new("power_lut_template", &[INPUT_POWER_TEMPLATE]);
    g.push_attr("variable_1", w("input_transition_time"));
    g.push_complex("index_1", vec![Value::Str((1..=n1).map(|i| i.to_string()).collect::<Vec<_>>().join(", "))]);
    lib.push_group(g);
    lib
}

fn unit_text(si: f64, base: &str) -> String {
    for (p, sc) in [("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("", 1.0), ("k", 1e3)] {
        let k = si / sc;
        for m in [1.0, 10.0, 100.0] {
            if (k - m).abs() < 1e-9 * m {
                return format!("{}{p}{base}", m as i64);
            }
        }
    }
    panic!("unit {si} {base} is not a power of ten of an SI prefix")
}

fn cap_unit_word(si: f64) -> String {
    for (p, sc) in [("ff", 1e-15), ("pf", 1e-12)] {
        if (si / sc - 1.0).abs() < 1e-9 {
            return p.to_string();
        }
    }
    panic!("capacitive_load_unit {si} F is neither 1 ff nor 1 pf")
}

/// A one-variable table over the input transition (the input-pin power of
/// `power_inputs_1`): the table's single column.
fn table_1d(kind: &str, tmpl: &str, t: &Table, h: &Header, value_scale: f64) -> Group {
    let mut g = Group::new(kind, &[tmpl]);
    g.push_complex("index_1", vec![list(&t.index_1, h.time_unit)]);
    let col: Vec<f64> = t.values.iter().map(|r| r[0]).collect();
    g.push_complex("values", vec![list(&col, value_scale)]);
    g
}

fn table(kind: &str, tmpl: &str, t: &Table, h: &Header, value_scale: f64) -> Group {
    let mut g = Group::new(kind, &[tmpl]);
    g.push_complex("index_1", vec![list(&t.index_1, h.time_unit)]);
    g.push_complex("index_2", vec![list(&t.index_2, h.capacitive_load_unit)]);
    g.push_complex("values", t.values.iter().map(|r| list(r, value_scale)).collect());
    g
}

/// The greatest load the tables were characterised at (F): the output's
/// max_capacitance, so no tool reads past the grid.
pub fn max_load(r: &CellResult) -> Option<f64> {
    r.arcs.iter().flat_map(|a| a.cell_rise.index_2.iter().copied()).fold(None, |m: Option<f64>, v| Some(m.map_or(v, |m| m.max(v))))
}

/// One cell's group in Liberty units. The entries left out (those whose
/// verdict misses, see validate::verdicts) are not written: a left-out leakage
/// state takes cell_leakage_power (the mean over every state) with it; a
/// left-out `arc <pin> timing` its timing group; a left-out `arc <pin>
/// internal_power` its internal_power group. A left-out pin capacitance
/// leaves the whole cell out of the written library (a cell without its pin
/// capacitance is not usable), which the caller does: it never asks for
/// this group then.
pub fn cell_group(def: &CellDef, r: &CellResult, h: &Header, area: Option<f64>, ex: &[Exclusion]) -> Group {
    let mut c = Group::new("cell", &[def.name]);
    // The cell's footprint (um^2), cells::CellDef::area; the copies written
    // only to be read back and compared carry none.
    if let Some(area) = area {
        c.push_attr("area", n(area));
    }
    let leak_unit = h.leakage_power_unit;
    if !r.leakage.iter().any(|l| leakage_left_out(ex, def.name, &l.when)) {
        c.push_attr("cell_leakage_power", n(r.cell_leakage_power() / leak_unit));
    }
    for l in r.leakage.iter().filter(|l| !leakage_left_out(ex, def.name, &l.when)) {
        let mut g = Group::new("leakage_power", &[]);
        g.push_attr("when", s(&l.when));
        g.push_attr("related_pg_pin", s("VPWR"));
        g.push_attr("value", n(r.vdd * l.current / leak_unit));
        c.push_group(g);
    }
    for (pg, ty, bias) in [("VGND", "primary_ground", Some("VNB")), ("VNB", "pwell", None), ("VPB", "nwell", None), ("VPWR", "primary_power", Some("VPB"))] {
        let mut g = Group::new("pg_pin", &[pg]);
        g.push_attr("pg_type", s(ty));
        g.push_attr("voltage_name", s(pg));
        if let Some(b) = bias {
            g.push_attr("related_bias_pin", s(b));
        } else {
            g.push_attr("physical_connection", s("device_layer"));
        }
        c.push_group(g);
    }
    // A latch: its state variables and the pins that drive them, as the
    // kit's own latch cells have it.
    if let Some(l) = &def.latch {
        let mut g = Group::new("latch", &[l.state, l.state_n]);
        g.push_attr("enable", s(l.enable));
        g.push_attr("data_in", s(l.data_in));
        c.push_group(g);
    }
    for pin in &def.inputs {
        let pc = r.pin_caps.iter().find(|p| p.pin == *pin).expect("every input has a capacitance");
        let mut g = Group::new("pin", &[pin]);
        g.push_attr("direction", s("input"));
        if let Some(l) = &def.latch {
            g.push_attr("clock", s(if *pin == l.enable { "true" } else { "false" }));
        }
        g.push_attr("capacitance", n(0.5 * (pc.rise + pc.fall) / h.capacitive_load_unit));
        g.push_attr("rise_capacitance", n(pc.rise / h.capacitive_load_unit));
        g.push_attr("fall_capacitance", n(pc.fall / h.capacitive_load_unit));
        g.push_attr("related_power_pin", s("VPWR"));
        g.push_attr("related_ground_pin", s("VGND"));
        // Input-pin power: one group per holding vector, under its `when`.
        for p in r.input_power.iter().filter(|p| p.pin == *pin && !input_power_left_out(ex, def.name, &p.label())) {
            let mut ip = Group::new("internal_power", &[]);
            if let Some(wh) = &p.when {
                ip.push_attr("when", s(wh));
            }
            ip.push_attr("related_pg_pin", s("VPWR"));
            ip.push_group(table_1d("rise_power", INPUT_POWER_TEMPLATE, &p.rise_power, h, h.energy_unit));
            ip.push_group(table_1d("fall_power", INPUT_POWER_TEMPLATE, &p.fall_power, h, h.energy_unit));
            g.push_group(ip);
        }
        c.push_group(g);
    }
    let mut out = Group::new("pin", &[def.output]);
    out.push_attr("direction", s("output"));
    out.push_attr("function", s(def.function));
    out.push_attr("related_power_pin", s("VPWR"));
    out.push_attr("related_ground_pin", s("VGND"));
    if let Some(cmax) = max_load(r) {
        out.push_attr("max_capacitance", n(cmax / h.capacitive_load_unit));
    }
    for a in r.arcs.iter().filter(|a| !power_left_out(ex, def.name, &a.label())) {
        let mut ip = Group::new("internal_power", &[]);
        ip.push_attr("related_pin", s(&a.pin));
        if let Some(wh) = &a.when {
            ip.push_attr("when", s(wh));
        }
        ip.push_attr("related_pg_pin", s("VPWR"));
        ip.push_group(table("rise_power", POWER_TEMPLATE, &a.rise_power, h, h.energy_unit));
        ip.push_group(table("fall_power", POWER_TEMPLATE, &a.fall_power, h, h.energy_unit));
        out.push_group(ip);
    }
    for a in r.arcs.iter().filter(|a| !timing_left_out(ex, def.name, &a.label())) {
        // By pin and `when`: a latch's arcs are written without `when`
        // though their sensitising side is named in their label.
        let spec = def.arcs().into_iter().find(|sp| sp.pin == a.pin && sp.when() == a.when).expect("every result arc is an arc of the cell");
        let mut t = Group::new("timing", &[]);
        t.push_attr("related_pin", s(&a.pin));
        // One group per sensitising vector: its `when` for tools that do
        // case analysis and its sdf_cond for SDF annotation.
        if let (Some(wh), Some(sdf)) = (spec.when(), spec.sdf_cond()) {
            t.push_attr("when", s(&wh));
            t.push_attr("sdf_cond", s(&sdf));
        }
        t.push_attr("timing_sense", w(spec.sense.liberty()));
        t.push_attr("timing_type", w(spec.kind.timing_type()));
        t.push_group(table("cell_rise", DELAY_TEMPLATE, &a.cell_rise, h, h.time_unit));
        t.push_group(table("cell_fall", DELAY_TEMPLATE, &a.cell_fall, h, h.time_unit));
        t.push_group(table("rise_transition", DELAY_TEMPLATE, &a.rise_transition, h, h.time_unit));
        t.push_group(table("fall_transition", DELAY_TEMPLATE, &a.fall_transition, h, h.time_unit));
        out.push_group(t);
    }
    c.push_group(out);
    c
}

/// A whole single-cell library.
pub fn cell_library(lib_name: &str, def: &CellDef, r: &CellResult, h: &Header, area: Option<f64>, ex: &[Exclusion]) -> Group {
    cell_library_with_constraints(lib_name, def, r, h, area, ex, None)
}

/// A whole single-cell library, with a latch's timing constraints when
/// given: their templates join the header and their groups the pins. With
/// None it is cell_library's library, byte for byte.
pub fn cell_library_with_constraints(lib_name: &str, def: &CellDef, r: &CellResult, h: &Header, area: Option<f64>, ex: &[Exclusion], cons: Option<&CellConstraints>) -> Group {
    let a = &r.arcs[0].cell_rise;
    let mut lib = library_header(lib_name, h, a.index_1.len(), a.index_2.len());
    let mut cell = cell_group(def, r, h, area, ex);
    if let Some(c) = cons {
        add_constraints(&mut lib, &mut cell, c, h, ex);
    }
    lib.push_group(cell);
    lib
}

/// The template of a setup or hold table: the kit's two variables, named
/// by its shape as the kit names its own (vio_3_3_1 for 3 x 3).
pub fn constraint_template_2d(n1: usize, n2: usize) -> String {
    format!("vio_{n1}_{n2}_1")
}

/// The template of a min_pulse_width table, one variable (the kit's
/// constraint_3_0_1 for 3 values).
pub fn constraint_template_1d(n: usize) -> String {
    format!("constraint_{n}_0_1")
}

fn indices(k: usize) -> Value {
    Value::Str((1..=k).map(|i| i.to_string()).collect::<Vec<_>>().join(", "))
}

/// A constraint table over (related pin transition, constrained pin
/// transition) in the library's time unit.
fn constraint_table(kind: &str, t: &Table, h: &Header) -> Group {
    if t.index_2.is_empty() {
        let mut g = Group::new(kind, &[&constraint_template_1d(t.index_1.len())]);
        g.push_complex("index_1", vec![list(&t.index_1, h.time_unit)]);
        let col: Vec<f64> = t.values.iter().map(|r| r[0]).collect();
        g.push_complex("values", vec![list(&col, h.time_unit)]);
        g
    } else {
        let mut g = Group::new(kind, &[&constraint_template_2d(t.index_1.len(), t.index_2.len())]);
        g.push_complex("index_1", vec![list(&t.index_1, h.time_unit)]);
        g.push_complex("index_2", vec![list(&t.index_2, h.time_unit)]);
        g.push_complex("values", t.values.iter().map(|r| list(r, h.time_unit)).collect());
        g
    }
}

/// A latch's setup_falling and hold_falling groups on its data pin and
/// min_pulse_width on its enable, as the kit writes them (with
/// violation_delay_degrade_pct, declared by a define as in the kit's
/// header), and the templates they name.
pub fn add_constraints(lib: &mut Group, cell: &mut Group, c: &CellConstraints, h: &Header, ex: &[Exclusion]) {
    use crate::validate::entry::constraint_left_out;
    let groups: Vec<&crate::sim::constraint::ConstraintResult> = c.constraints.iter().filter(|k| !constraint_left_out(ex, &c.cell, &format!("{} {}", k.pin, k.timing_type))).collect();
    let mpw = !constraint_left_out(ex, &c.cell, &format!("{} min_pulse_width", c.min_pulse_width.pin));
    if groups.is_empty() && !mpw {
        return;
    }
    lib.push_complex("define", vec![w("violation_delay_degrade_pct"), w("timing"), w("string")]);
    let mut shapes: Vec<(usize, usize)> = groups.iter().flat_map(|k| [&k.rise_constraint, &k.fall_constraint]).map(|t| (t.index_1.len(), t.index_2.len())).collect();
    if mpw {
        shapes.push((c.min_pulse_width.rise_constraint.index_1.len(), 0));
    }
    shapes.sort_unstable();
    shapes.dedup();
    for (n1, n2) in shapes {
        if n2 == 0 {
            let mut g = Group::new("lu_table_template", &[&constraint_template_1d(n1)]);
            g.push_attr("variable_1", w("related_pin_transition"));
            g.push_complex("index_1", vec![indices(n1)]);
            lib.push_group(g);
        } else {
            let mut g = Group::new("lu_table_template", &[&constraint_template_2d(n1, n2)]);
            g.push_attr("variable_1", w("related_pin_transition"));
            g.push_attr("variable_2", w("constrained_pin_transition"));
            g.push_complex("index_1", vec![indices(n1)]);
            g.push_complex("index_2", vec![indices(n2)]);
            lib.push_group(g);
        }
    }
    let pin = |cell: &mut Group, name: &str| -> usize {
        cell.items.iter().position(|it| matches!(it, crate::liberty::Item::Group(g) if g.name == "pin" && g.arg() == name)).expect("the constrained pin is a pin of the cell")
    };
    for k in groups {
        let mut t = Group::new("timing", &[]);
        t.push_attr("related_pin", s(&k.related_pin));
        t.push_attr("timing_type", w(&k.timing_type));
        t.push_attr("violation_delay_degrade_pct", n(c.violation_delay_degrade_pct));
        t.push_group(constraint_table("rise_constraint", &k.rise_constraint, h));
        t.push_group(constraint_table("fall_constraint", &k.fall_constraint, h));
        let at = pin(cell, &k.pin);
        if let crate::liberty::Item::Group(g) = &mut cell.items[at] {
            g.push_group(t);
        }
    }
    if !mpw {
        return;
    }
    let m = &c.min_pulse_width;
    let mut t = Group::new("timing", &[]);
    t.push_attr("related_pin", s(&m.pin));
    t.push_attr("related_output_pin", s(&m.related_output_pin));
    t.push_attr("timing_type", w("min_pulse_width"));
    t.push_attr("violation_delay_degrade_pct", n(c.violation_delay_degrade_pct));
    t.push_group(constraint_table("rise_constraint", &m.rise_constraint, h));
    let at = pin(cell, &m.pin);
    if let crate::liberty::Item::Group(g) = &mut cell.items[at] {
        g.push_group(t);
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    #[test]
    fn max_load_is_the_greatest_in_either_order() {
        use crate::sim::result::ArcResult;
        let t = |l: Vec<f64>| Table::new(vec![1e-11], l.clone(), vec![vec![0.0; l.len()]]);
        let arc = |l: Vec<f64>| ArcResult {
            pin: "A".into(),
            when: None,
            sense: "negative_unate".into(),
            cell_rise: t(l.clone()),
            cell_fall: t(l.clone()),
            rise_transition: t(l.clone()),
            fall_transition: t(l.clone()),
            rise_power: t(l.clone()),
            fall_power: t(l),
            rise_vpb_energy: None,
            fall_vpb_energy: None,
            out_after_input_rise: 0.0,
            out_after_input_fall: 1.8,
        };
        let mk = |arcs| CellResult { cell: "inv_4".into(), point: crate::point::Coded::NOMINAL, vdd: 1.8, arcs, input_power: vec![], pin_caps: vec![], leakage: vec![] };
        assert_eq!(max_load(&mk(vec![arc(vec![1e-15, 5e-13, 2e-14])])), Some(5e-13));
        assert_eq!(max_load(&mk(vec![arc(vec![5e-13, 1e-15, 2e-14])])), Some(5e-13));
        assert_eq!(max_load(&mk(vec![arc(vec![1e-15]), arc(vec![3e-13])])), Some(3e-13));
        assert_eq!(max_load(&mk(vec![arc(vec![3e-13]), arc(vec![1e-15])])), Some(3e-13));
        assert_eq!(max_load(&mk(vec![])), None);
    }

    /// The per-cell writer rounds every table number to the Liberty
    /// format's significant digits: a grid point that gained float noise in
    /// the unit conversion is written as the kit wrote it, and small and
    /// negative energies keep their digits.
    #[test]
    fn table_numbers_are_written_with_the_liberty_digits() {
        let slew = 0.122474e-9;
        assert_ne!(format!("{}", slew / 1e-9), "0.122474", "the conversion no longer adds noise; pick another value");
        assert_eq!(list(&[0.01e-9, slew, 1.5e-9], 1e-9), Value::Str("0.01, 0.122474, 1.5".into()));
        assert_eq!(list(&[-3.7983e-15, 1.23456789e-20, 2e-12], 1e-12), Value::Str("-0.0037983, 1.234568e-8, 2".into()));
    }

    /// The per-cell files and the merged library spell the corner alike:
    /// the kit header's corner is CORNER, each cell's library name carries
    /// it, the merged name and file are built from it, and the Makefile
    /// merges into that file. The spelling keeps two decimals of the
    /// voltage, as the kit's names do.
    #[test]
    fn per_cell_and_merged_library_names_agree_on_the_corner() {
        let h = crate::validate::fixtures::header();
        assert_eq!(corner_name(&h), CORNER);
        let kit = crate::deck::Kit::locate(crate::deck::kit::DEFAULT_KIT).unwrap();
        assert!(kit.liberty_tt.to_string_lossy().ends_with(&format!("__{CORNER}.lib")), "{}", kit.liberty_tt.display());
        assert_eq!(library_name("inv_4", &h, None).unwrap(), "irsmith_inv_4_tt_025C_1v80");
        assert_eq!(library_name("inv_4", &h, Some("vtp50_vtn0_lp1_ln1p05_wp1_wn1")).unwrap(), "irsmith_inv_4_tt_025C_1v80_vtp50_vtn0_lp1_ln1p05_wp1_wn1");
        assert_eq!(MERGED_LIB_NAME, format!("irsmith_{}", corner_name(&h)));
        assert_eq!(MERGED_LIB_FILE, format!("{MERGED_LIB_NAME}.lib"));
        assert_eq!(crate::check::gates::MERGED_LIB, MERGED_LIB_FILE);
        assert!(crate::check::tool_gates::VARIANT_LIB_NAME.ends_with(&format!("_{CORNER}")));
        let makefile = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/Makefile")).unwrap();
        let merged: Vec<&str> = makefile.lines().filter(|l| l.starts_with("MERGED ")).collect();
        assert_eq!(merged.len(), 1, "one MERGED line in the Makefile");
        assert_eq!(merged[0].split(":=").nth(1).map(str::trim), Some(format!("$(OUT)/lib/{MERGED_LIB_FILE}").as_str()), "{}", merged[0]);
        // Other corners, as the kit's file names spell them; a header of
        // another corner is refused a library name.
        for (t, v, name) in [(25.0, 1.6, "tt_025C_1v60"), (-40.0, 1.95, "tt_n40C_1v95"), (100.0, 1.4, "tt_100C_1v40"), (25.0, 1.8, "tt_025C_1v80")] {
            let mut o = h.clone();
            o.nom_temperature = t;
            o.nom_voltage = v;
            assert_eq!(corner_name(&o), name);
            assert_eq!(library_name("inv_4", &o, None).is_ok(), name == CORNER, "{name}");
        }
    }

    /// Constraints of a latch whose every value differs (negative ones
    /// too), on the kit's 3 x 3 and 3-value shapes.
    pub(crate) fn synthetic_constraints(def: &CellDef) -> CellConstraints {
        use crate::sim::constraint::{ConstraintResult, MinPulseWidth};
        let l = def.latch.as_ref().unwrap();
        let s = vec![0.01e-9, 0.5e-9, 1.5e-9];
        let t = |base: f64| Table::new(s.clone(), s.clone(), (0..3).map(|i| (0..3).map(|j| base + 0.0123e-9 * i as f64 - 0.0456e-9 * j as f64).collect()).collect());
        let c = |tt: &str, b: f64| ConstraintResult { pin: l.data_in.into(), related_pin: l.enable.into(), timing_type: tt.into(), rise_constraint: t(b), fall_constraint: t(b + 0.0011e-9) };
        let m = Table::new(s.clone(), vec![], vec![vec![0.096e-9], vec![0.159e-9], vec![0.182e-9]]);
        CellConstraints {
            cell: def.name.into(),
            point: crate::point::Coded::NOMINAL,
            violation_delay_degrade_pct: 10.0,
            constraints: vec![c("setup_falling", 0.114e-9), c("hold_falling", -0.11e-9)],
            min_pulse_width: MinPulseWidth { pin: l.enable.into(), related_output_pin: def.output.into(), rise_constraint: m.clone(), data_rise: m.clone(), data_fall: m },
            rounds: 15,
            probes: 632,
            widened: 0,
        }
    }

    /// A latch's library with its constraints: the project's reader reads
    /// the cell and the constraint tables back equal to what was written
    /// (within the written digits), OpenSTA reads it with no warning, and
    /// without constraints the library is cell_library's byte for byte; the
    /// templates and the define come only with the constraints.
    #[test]
    fn latch_constraints_are_written_and_read_back() {
        let h = crate::validate::fixtures::header();
        let def = crate::cells::find("dlxtp_1").unwrap();
        let r = crate::validate::fixtures::synthetic_cell(def);
        let plain = cell_library("t", def, &r, &h, Some(1.0), &[]).to_string();
        assert_eq!(cell_library_with_constraints("t", def, &r, &h, Some(1.0), &[], None).to_string(), plain);
        assert!(!plain.contains("vio_") && !plain.contains("constraint_3_0_1") && !plain.contains("violation_delay_degrade_pct"));
        let c = synthetic_constraints(def);
        let text = cell_library_with_constraints("t", def, &r, &h, Some(1.0), &[], Some(&c)).to_string();
        let (lib, hh) = crate::liberty::parse_library(&text, "t").unwrap();
        crate::liberty::read_cell(&lib, &hh, def.name).unwrap();
        let back = crate::liberty::constraint::cell_constraints(&lib, &hh, def.name).unwrap();
        assert_eq!(back.len(), 3);
        let close = |a: &Table, b: &Table| {
            a.index_1.len() == b.index_1.len()
                && a.index_2.len() == b.index_2.len()
                && a.iter_points().zip(b.iter_points()).all(|((_, _, x), (_, _, y))| (x - y).abs() <= 1e-6 * x.abs().max(1e-12))
                && a.index_1.iter().chain(&a.index_2).zip(b.index_1.iter().chain(&b.index_2)).all(|(x, y)| (x - y).abs() <= 1e-6 * x.abs())
        };
        for (k, w) in c.constraints.iter().zip(&back[..2]) {
            assert_eq!((w.pin.as_str(), w.related_pin.as_str(), w.timing_type.as_str(), w.violation_delay_degrade_pct), (k.pin.as_str(), k.related_pin.as_str(), k.timing_type.as_str(), Some(10.0)));
            assert!(close(&k.rise_constraint, w.rise_constraint.as_ref().unwrap()) && close(&k.fall_constraint, w.fall_constraint.as_ref().unwrap()), "{}", k.timing_type);
        }
        let m = &back[2];
        assert_eq!((m.pin.as_str(), m.related_pin.as_str(), m.related_output_pin.as_deref(), m.timing_type.as_str()), ("GATE", "GATE", Some("Q"), "min_pulse_width"));
        assert!(close(&c.min_pulse_width.rise_constraint, m.rise_constraint.as_ref().unwrap()) && m.fall_constraint.is_none());
        let dir = std::env::temp_dir().join(format!("irsmith-cons-lib-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let f = dir.join("dlxtp_1.lib");
        std::fs::write(&f, &text).unwrap();
        let sta = crate::check::sta::sta_reads_clean(&f);
        std::fs::remove_dir_all(&dir).ok();
        sta.unwrap();
    }

    #[test]
    fn unit_words() {
        assert_eq!(unit_text(1e-9, "s"), "1ns");
        assert_eq!(unit_text(1e-9, "W"), "1nW");
        assert_eq!(unit_text(1e-3, "A"), "1mA");
        assert_eq!(unit_text(1.0, "V"), "1V");
        assert_eq!(cap_unit_word(1e-12), "pf");
    }

    /// The written timing_sense of every arc of every committed cell is the
    /// sense its function gives: evaluated here from the group's own
    /// related_pin and `when`, and equal to the arc's ArcSpec.sense. The
    /// result's own sense field is garbled first: the writer must not take
    /// it from there. Named cells pin the senses down: xnor2_1 has one arc
    /// of each sense per input, o21ai_1 only negative ones, mux2i_1 one of
    /// each sense on S alone.
    #[test]
    fn every_written_timing_sense_is_the_functions() {
        let h = crate::validate::fixtures::header();
        let mut written = std::collections::BTreeMap::new();
        for def in crate::cells::all() {
            let mut r = crate::validate::fixtures::synthetic_cell(def);
            for a in &mut r.arcs {
                a.sense = "garbled".into();
            }
            let c = cell_group(def, &r, &h, Some(1.0), &[]);
            let out = c.group("pin", def.output).unwrap();
            let groups: Vec<&Group> = out.groups("timing").collect();
            assert_eq!(groups.len(), def.arcs().len(), "{}: one timing group per arc", def.name);
            for t in groups {
                let pin = t.attr("related_pin").and_then(Value::as_str).unwrap();
                let when = t.attr("when").and_then(Value::as_str).map(str::to_string);
                let sense = t.attr("timing_sense").and_then(Value::as_str).unwrap().to_string();
                // A latch's enable arc is non_unate on its rising edge, as
                // the kit writes it; its data arc is judged below with the
                // enable at its side value.
                let spec = def.arcs().into_iter().find(|sp| sp.pin == pin && sp.when() == when).unwrap();
                if spec.kind == crate::cells::ArcKind::RisingEdge {
                    assert_eq!((sense.as_str(), t.attr("timing_type").and_then(Value::as_str)), ("non_unate", Some("rising_edge")), "{} {pin}", def.name);
                    written.insert((def.name, pin.to_string()), sense);
                    continue;
                }
                // The side values from the `when` text ("A1&!A2").
                let mut sides: Vec<(&str, bool)> = when.as_deref().map_or(vec![], |w| w.split('&').map(|p| p.strip_prefix('!').map_or((p, true), |q| (q, false))).collect());
                if when.is_none() && def.latch.is_some() {
                    sides = spec.sides.clone();
                }
                let at = |v: bool| def.transparent(&def.inputs.iter().map(|p| if *p == pin { v } else { sides.iter().find(|(q, _)| q == p).unwrap().1 }).collect::<Vec<_>>()).expect("the arc's side vector makes the output a function of the pin");
                let (lo, hi) = (at(false), at(true));
                assert_ne!(lo, hi, "{} {pin} when {when:?}: a timing group on a vector that does not sensitise", def.name);
                assert_eq!(sense, if hi { "positive_unate" } else { "negative_unate" }, "{} {pin} when {when:?}", def.name);
                let label = crate::cells::label_with_when(pin, &when);
                assert_eq!(sense, spec.sense.liberty(), "{} {label}", def.name);
                written.insert((def.name, label), sense);
            }
        }
        let of = |cell: &str| written.iter().filter(|((c, _), _)| *c == cell).map(|((_, l), s)| (l.as_str(), s.as_str())).collect::<Vec<_>>();
        assert_eq!(of("xnor2_1"), [("A when !B", "negative_unate"), ("A when B", "positive_unate"), ("B when !A", "negative_unate"), ("B when A", "positive_unate")]);
        assert_eq!(of("dlxtp_1"), [("D", "positive_unate"), ("GATE", "non_unate")]);
        let o21ai = of("o21ai_1");
        assert_eq!(o21ai.len(), 5);
        assert!(o21ai.iter().all(|(_, s)| *s == "negative_unate"), "{o21ai:?}");
        let n = "negative_unate";
        assert_eq!(of("mux2i_1"), [("A0 when !A1&!S", n), ("A0 when A1&!S", n), ("A1 when !A0&S", n), ("A1 when A0&S", n), ("S when !A0&A1", n), ("S when A0&!A1", "positive_unate")]);
    }
}
