//! The typed layer: the library header in SI units (cell contents are read
//! by `cell`).
//!
//! Liberty numbers are in the library's units (time_unit,
//! capacitive_load_unit, leakage_power_unit, ...). Everything returned here
//! is converted: seconds, farads, volts, watts, amperes and joules. Internal
//! power tables are energies in capacitive_load_unit x voltage_unit^2 (pJ
//! for pf and V), as the Liberty internal_power group defines them.
use std::path::Path;

use serde::{Deserialize, Serialize};

use super::ast::{format_number, Group, Item, Value};
use super::error::LibertyError;
use super::parse::parse_with_lines;
// Cell access is part of the typed layer; it lives in `cell` for size.
pub use super::cell::{
    cell_grid, find_cell, read_cell, read_table, Cell, InternalPower, LeakagePower, PgPin, Pin,
    Timing,
};

/// The library-level units, thresholds and nominal conditions.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Header {
    /// The library name, `library (name)`.
    pub library: String,
    /// Seconds per Liberty time unit (time_unit "1ns" -> 1e-9).
    pub time_unit: f64,
    /// Farads per capacitance unit (capacitive_load_unit(1, pf) -> 1e-12).
    pub capacitive_load_unit: f64,
    /// Volts per voltage unit.
    pub voltage_unit: f64,
    /// Watts per leakage power unit.
    pub leakage_power_unit: f64,
    /// Amperes per current unit.
    pub current_unit: f64,
    /// Joules per internal-power unit: capacitive_load_unit x voltage_unit^2.
    pub energy_unit: f64,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    /// Volts.
    pub nom_voltage: f64,
    /// Degrees Celsius.
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub switching_power_split_model: bool,
}

pub(crate) fn lib_label(lib: &Group) -> String {
    format!("library `{}`", lib.arg())
}

fn header_err(lib: &Group, attr: &str, msg: impl std::fmt::Display) -> LibertyError {
    LibertyError::new(lib_label(lib), format!("{attr}: {msg}")).with_attribute(attr)
}

/// Scale of an SI prefix as Liberty units write it.
fn prefix_scale(p: &str) -> Option<f64> {
    Some(match p {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" | "K" => 1e3,
        _ => return None,
    })
}

/// Reads a unit such as "1ns", "10ps", "1nW" or "1kohm" into SI units per
/// Liberty unit. `base` is the SI symbol ("s", "V", "W", "A", "f" for the
/// "pf" of capacitive_load_unit); it matches in any case.
pub fn parse_unit(text: &str, base: &str) -> Result<f64, String> {
    let t = text.trim();
    let split = t
        .find(|c: char| !(c.is_ascii_digit() || c == '.'))
        .unwrap_or(t.len());
    let (num, unit) = t.split_at(split);
    let n: f64 = num
        .parse()
        .map_err(|_| format!("\"{text}\" does not start with a number"))?;
    if !(n.is_finite() && n > 0.0) {
        return Err(format!("\"{text}\" has a non-positive scale"));
    }
    let unit = unit.trim();
    let prefix = (unit.len() >= base.len()
        && unit[unit.len() - base.len()..].eq_ignore_ascii_case(base))
    .then(|| &unit[..unit.len() - base.len()]);
    match prefix.and_then(prefix_scale) {
        Some(s) => Ok(n * s),
        None => Err(format!("unknown unit `{unit}` in \"{text}\" (expected {base} with a prefix f, p, n, u, m, k or none)")),
    }
}

fn required<'a>(lib: &'a Group, attr: &str) -> Result<&'a Value, LibertyError> {
    lib.attr(attr)
        .ok_or_else(|| header_err(lib, attr, "missing"))
}

fn header_number(lib: &Group, attr: &str) -> Result<f64, LibertyError> {
    match required(lib, attr)? {
        Value::Number(x) => Ok(*x),
        v => Err(header_err(
            lib,
            attr,
            format!("expected a number, found {v}"),
        )),
    }
}

/// A percentage threshold: within 0..=100.
fn header_pct(lib: &Group, attr: &str) -> Result<f64, LibertyError> {
    let x = header_number(lib, attr)?;
    if !(0.0..=100.0).contains(&x) {
        return Err(header_err(
            lib,
            attr,
            format!("{} is outside 0..100 %", format_number(x)),
        ));
    }
    Ok(x)
}

fn header_unit(lib: &Group, attr: &str, base: &str) -> Result<f64, LibertyError> {
    match required(lib, attr)? {
        Value::Str(s) | Value::Word(s) => parse_unit(s, base).map_err(|m| header_err(lib, attr, m)),
        v => Err(header_err(
            lib,
            attr,
            format!("expected a unit such as \"1{base}\", found {v}"),
        )),
    }
}

fn capacitive_load_unit(lib: &Group) -> Result<f64, LibertyError> {
    let attr = "capacitive_load_unit";
    let vals = lib
        .complex(attr)
        .ok_or_else(|| header_err(lib, attr, "missing"))?;
    match vals {
        [Value::Number(n), Value::Str(u) | Value::Word(u)] if *n > 0.0 => {
            parse_unit(&format!("1{u}"), "f")
                .map(|s| n * s)
                .map_err(|m| header_err(lib, attr, m))
        }
        _ => Err(header_err(
            lib,
            attr,
            "expected (positive number, unit such as \"pf\")",
        )),
    }
}

impl Header {
    /// Reads the header of a parsed library. A missing or garbled attribute
    /// is an error that names it.
    pub fn from_library(lib: &Group) -> Result<Header, LibertyError> {
        let time_unit = header_unit(lib, "time_unit", "s")?;
        let capacitive_load_unit = capacitive_load_unit(lib)?;
        let voltage_unit = header_unit(lib, "voltage_unit", "V")?;
        let leakage_power_unit = header_unit(lib, "leakage_power_unit", "W")?;
        let current_unit = header_unit(lib, "current_unit", "A")?;
        let split = "switching_power_split_model";
        let switching_power_split_model = match required(lib, split)? {
            Value::Str(s) | Value::Word(s) if s == "true" => true,
            Value::Str(s) | Value::Word(s) if s == "false" => false,
            v => {
                return Err(header_err(
                    lib,
                    split,
                    format!("expected \"true\" or \"false\", found {v}"),
                ))
            }
        };
        let h = Header {
            library: lib.arg().to_string(),
            time_unit,
            capacitive_load_unit,
            voltage_unit,
            leakage_power_unit,
            current_unit,
            energy_unit: capacitive_load_unit * voltage_unit * voltage_unit,
            input_threshold_pct_rise: header_pct(lib, "input_threshold_pct_rise")?,
            input_threshold_pct_fall: header_pct(lib, "input_threshold_pct_fall")?,
            output_threshold_pct_rise: header_pct(lib, "output_threshold_pct_rise")?,
            output_threshold_pct_fall: header_pct(lib, "output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: header_pct(lib, "slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: header_pct(lib, "slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: header_pct(lib, "slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: header_pct(lib, "slew_upper_threshold_pct_fall")?,
            slew_derate_from_library: header_number(lib, "slew_derate_from_library")?,
            nom_voltage: header_number(lib, "nom_voltage")? * voltage_unit,
            nom_temperature: header_number(lib, "nom_temperature")?,
            nom_process: header_number(lib, "nom_process")?,
            switching_power_split_model,
        };
        for (lo, hi, edge) in [
            (
                h.slew_lower_threshold_pct_rise,
                h.slew_upper_threshold_pct_rise,
                "rise",
            ),
            (
                h.slew_lower_threshold_pct_fall,
                h.slew_upper_threshold_pct_fall,
                "fall",
            ),
        ] {
            if lo >= hi {
                let attr = format!("slew_upper_threshold_pct_{edge}");
                return Err(header_err(
                    lib,
                    &attr,
                    format!(
                        "{} is not above slew_lower_threshold_pct_{edge} {}",
                        format_number(hi),
                        format_number(lo)
                    ),
                ));
            }
        }
        if h.slew_derate_from_library <= 0.0 {
            return Err(header_err(
                lib,
                "slew_derate_from_library",
                "must be positive",
            ));
        }
        if h.nom_voltage <= 0.0 {
            return Err(header_err(lib, "nom_voltage", "must be positive"));
        }
        Ok(h)
    }
}

/// Parses Liberty text and reads its header. Header errors carry `label`
/// and, for a garbled attribute, the line it is on.
pub fn parse_library(text: &str, label: &str) -> Result<(Group, Header), LibertyError> {
    let (lib, lines) = parse_with_lines(text, label)?;
    match Header::from_library(&lib) {
        Ok(h) => Ok((lib, h)),
        Err(mut e) => {
            e.label = label.to_string();
            e.message = format!("{}: {}", lib_label(&lib), e.message);
            if let Some(attr) = &e.attribute {
                let at = lib.items.iter().position(|it| match it {
                    Item::Attr(n, _) | Item::Complex(n, _) => n == attr,
                    Item::Group(_) => false,
                });
                e.line = at.map(|k| lines[k]);
            }
            Err(e)
        }
    }
}

/// Reads a Liberty file and its header; errors name the path.
pub fn read_library(path: &Path) -> Result<(Group, Header), LibertyError> {
    let label = path.display().to_string();
    let text = std::fs::read_to_string(path)
        .map_err(|e| LibertyError::new(&label, format!("cannot read: {e}")))?;
    parse_library(&text, &label)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::liberty::parse::parse_liberty;
    use std::sync::OnceLock;

    pub(crate) const HEADER: &str = r#"library ("hdr") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall :  80.00000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    switching_power_split_model : "true";
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2");
    }
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("load_first") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
}
"#;

    fn header_text_with(attr_line: &str, replacement: &str) -> String {
        let out = HEADER.replacen(attr_line, replacement, 1);
        assert_ne!(out, HEADER, "test edit `{attr_line}` did not apply");
        out
    }

    fn header_of(text: &str) -> Result<Header, LibertyError> {
        parse_library(text, "hdr.lib").map(|(_, h)| h)
    }

    pub(crate) fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
    }

    #[test]
    fn header_units_in_si() {
        let h = header_of(HEADER).unwrap();
        assert!(close(h.time_unit, 1e-9));
        assert!(close(h.capacitive_load_unit, 1e-12));
        assert!(close(h.voltage_unit, 1.0));
        assert!(close(h.leakage_power_unit, 1e-9));
        assert!(close(h.current_unit, 1e-3));
        assert!(close(h.energy_unit, 1e-12), "pf x V^2 is pJ");
        assert_eq!(h.nom_voltage, 1.8);
        assert_eq!(h.nom_temperature, 25.0);
        assert_eq!(h.nom_process, 1.0);
        assert_eq!(
            (h.input_threshold_pct_rise, h.output_threshold_pct_fall),
            (50.0, 50.0)
        );
        assert_eq!(
            (
                h.slew_lower_threshold_pct_rise,
                h.slew_upper_threshold_pct_rise
            ),
            (20.0, 80.0)
        );
        assert!(h.switching_power_split_model);
        let h = header_of(&header_text_with("\"true\"", "\"false\"")).unwrap();
        assert!(!h.switching_power_split_model);
    }

    #[test]
    fn other_unit_prefixes() {
        assert!(close(parse_unit("10ps", "s").unwrap(), 1e-11));
        assert!(close(parse_unit("1us", "s").unwrap(), 1e-6));
        assert!(close(parse_unit("1mV", "V").unwrap(), 1e-3));
        assert!(close(parse_unit("1pW", "W").unwrap(), 1e-12));
        assert!(close(parse_unit("1uA", "A").unwrap(), 1e-6));
        assert!(close(parse_unit("1kohm", "ohm").unwrap(), 1e3));
        assert!(close(parse_unit("1ff", "f").unwrap(), 1e-15));
        assert!(parse_unit("ns", "s").is_err());
        assert!(parse_unit("0ns", "s").is_err());
        assert!(parse_unit("1xs", "s")
            .unwrap_err()
            .contains("unknown unit `xs`"));
        let h = header_of(&header_text_with("(1.0000000000, \"pf\")", "(1, \"ff\")")).unwrap();
        assert!(close(h.capacitive_load_unit, 1e-15));
        assert!(close(h.energy_unit, 1e-15));
    }

    /// Asserts a header error names the label, the line and the attribute.
    fn assert_header_error(text: &str, line: usize, words: &[&str]) {
        let e = header_of(text).unwrap_err();
        assert_eq!(e.label, "hdr.lib", "{e}");
        assert_eq!(e.line, Some(line), "{e}");
        for w in words {
            assert!(e.to_string().contains(w), "`{w}` not in: {e}");
        }
    }

    #[test]
    fn garbled_headers_fail_with_label_and_line() {
        // time_unit is on line 3 of HEADER.
        assert_header_error(
            &header_text_with("time_unit : \"1ns\";", "time_unit : \"1ns\""),
            3,
            &["hdr.lib:3:", "expected ';'", "time_unit"],
        );
        assert_header_error(
            &header_text_with("time_unit : \"1ns\";", "time_unit : \"1ns;"),
            3,
            &["unterminated string"],
        );
        assert_header_error(
            &header_text_with("time_unit : \"1ns\";", "time_unit : ;"),
            3,
            &["expected a value", "time_unit"],
        );
        assert_header_error(
            &header_text_with("\"1ns\"", "\"1parsec\""),
            3,
            &["hdr.lib:3:", "time_unit", "unknown unit `parsec`"],
        );
        assert_header_error(
            &header_text_with("\"1nW\"", "\"1nJ\""),
            5,
            &["leakage_power_unit", "unknown unit"],
        );
        assert_header_error(
            &header_text_with("(1.0000000000, \"pf\")", "(1.0, \"pz\")"),
            7,
            &["capacitive_load_unit"],
        );
        assert_header_error(
            &header_text_with("nom_voltage : 1.8000000000", "nom_voltage : high"),
            12,
            &["nom_voltage", "expected a number"],
        );
        assert_header_error(
            &header_text_with("\"true\"", "\"yes\""),
            20,
            &["switching_power_split_model"],
        );
    }

    #[test]
    fn missing_header_attributes_are_named() {
        for attr in [
            "time_unit",
            "voltage_unit",
            "leakage_power_unit",
            "current_unit",
            "capacitive_load_unit",
            "input_threshold_pct_rise",
            "input_threshold_pct_fall",
            "output_threshold_pct_rise",
            "output_threshold_pct_fall",
            "slew_lower_threshold_pct_rise",
            "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_rise",
            "slew_upper_threshold_pct_fall",
            "slew_derate_from_library",
            "nom_voltage",
            "nom_temperature",
            "nom_process",
            "switching_power_split_model",
        ] {
            let mut lib = parse_liberty(HEADER, "hdr.lib").unwrap();
            lib.items
                .retain(|it| !matches!(it, Item::Attr(n, _) | Item::Complex(n, _) if n == attr));
            let e = Header::from_library(&lib).unwrap_err();
            assert_eq!(e.attribute.as_deref(), Some(attr));
            assert!(e.to_string().contains(&format!("{attr}: missing")), "{e}");
        }
    }

    #[test]
    fn threshold_limits_each_side() {
        let at = |v: &str| {
            header_of(&header_text_with(
                "input_threshold_pct_rise : 50.000000000",
                &format!("input_threshold_pct_rise : {v}"),
            ))
        };
        assert!(at("0").is_ok());
        assert!(at("100").is_ok());
        assert!(at("-0.001")
            .unwrap_err()
            .to_string()
            .contains("input_threshold_pct_rise"));
        assert!(at("100.001")
            .unwrap_err()
            .to_string()
            .contains("input_threshold_pct_rise"));
        // Slew thresholds must be ordered: just below passes, equal fails.
        let lo = |v: &str| {
            header_of(&header_text_with(
                "slew_lower_threshold_pct_fall : 20.000000000",
                &format!("slew_lower_threshold_pct_fall : {v}"),
            ))
        };
        assert!(lo("79.999").is_ok());
        assert!(lo("80")
            .unwrap_err()
            .to_string()
            .contains("slew_upper_threshold_pct_fall"));
        let der = |v: &str| {
            header_of(&header_text_with(
                "slew_derate_from_library : 1.0000000000",
                &format!("slew_derate_from_library : {v}"),
            ))
        };
        assert!(der("0.001").is_ok());
        assert!(der("0")
            .unwrap_err()
            .to_string()
            .contains("slew_derate_from_library"));
    }

    /// The kit's tt Liberty, parsed once for the tests that read it. A
    /// missing PDK_ROOT or file fails these tests.
    pub(crate) fn kit() -> &'static (Group, Header) {
        static KIT: OnceLock<(Group, Header)> = OnceLock::new();
        KIT.get_or_init(|| {
            let root = std::env::var("PDK_ROOT")
                .expect("PDK_ROOT is not set; the kit Liberty cannot be found");
            let path = Path::new(&root)
                .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
            let t0 = std::time::Instant::now();
            let out = read_library(&path).unwrap_or_else(|e| panic!("{e}"));
            eprintln!("parsed {} in {:.2?}", path.display(), t0.elapsed());
            out
        })
    }

    #[test]
    fn kit_header() {
        let (_, h) = kit();
        assert!(close(h.time_unit, 1e-9));
        assert!(close(h.capacitive_load_unit, 1e-12));
        assert!(close(h.leakage_power_unit, 1e-9));
        assert!(close(h.energy_unit, 1e-12));
        assert_eq!(
            (h.input_threshold_pct_rise, h.input_threshold_pct_fall),
            (50.0, 50.0)
        );
        assert_eq!(
            (h.output_threshold_pct_rise, h.output_threshold_pct_fall),
            (50.0, 50.0)
        );
        assert_eq!(
            (
                h.slew_lower_threshold_pct_rise,
                h.slew_lower_threshold_pct_fall
            ),
            (20.0, 20.0)
        );
        assert_eq!(
            (
                h.slew_upper_threshold_pct_rise,
                h.slew_upper_threshold_pct_fall
            ),
            (80.0, 80.0)
        );
        assert_eq!(h.slew_derate_from_library, 1.0);
        assert_eq!(h.nom_voltage, 1.8);
        assert_eq!(h.nom_temperature, 25.0);
        assert!(h.switching_power_split_model);
    }

    /// The kit's tree reads back from the writer's text with the same
    /// groups, attributes and strings, and every bare number rounded to the
    /// writer's significant digits (ast::format_number), nothing else.
    #[test]
    fn kit_round_trips_through_the_writer() {
        fn rounded(g: &Group) -> Group {
            let num = |v: &Value| match v {
                Value::Number(x) => Value::Number(format_number(*x).parse().unwrap()),
                other => other.clone(),
            };
            let items = g
                .items
                .iter()
                .map(|it| match it {
                    Item::Attr(n, v) => Item::Attr(n.clone(), num(v)),
                    Item::Complex(n, vs) => Item::Complex(n.clone(), vs.iter().map(num).collect()),
                    Item::Group(sub) => Item::Group(rounded(sub)),
                })
                .collect();
            Group { name: g.name.clone(), args: g.args.clone(), items }
        }
        let (lib, _) = kit();
        let written = lib.to_string();
        let back = parse_liberty(&written, "kit written").unwrap();
        assert_eq!(back, rounded(lib));
        // Written again, the text does not change.
        assert_eq!(back.to_string(), written);
    }
}
