//! Joins per-cell library files into one library.
//!
//! The header (everything but cells) comes from the first library; the
//! cells of all libraries follow in order. Libraries whose units,
//! thresholds, voltage_maps or operating conditions differ cannot share a
//! header, so that is an error naming the library and the attribute.
//! Table templates are joined: one that only a later library defines is
//! added, one defined differently twice is an error.
use std::collections::HashMap;
use std::path::Path;

use super::ast::{format_number, Group, Item, Value};
use super::cell::numbers;
use super::error::LibertyError;
use super::parse::read_liberty;

/// Simple attributes that must agree.
const SAME_ATTRS: &[&str] = &[
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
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
    "default_operating_conditions",
];

/// Groups joined by name: a later library may add one, not redefine it.
const TEMPLATES: &[&str] = &["lu_table_template", "power_lut_template"];

fn show(v: Option<&Value>) -> String {
    v.map_or("missing".to_string(), |v| v.to_string())
}

fn show_list(v: Option<&[Value]>) -> String {
    v.map_or("missing".to_string(), |vs| {
        format!(
            "({})",
            vs.iter()
                .map(Value::to_string)
                .collect::<Vec<_>>()
                .join(", ")
        )
    })
}

/// voltage_map entries as a sorted list, so their order does not matter.
fn voltage_maps(g: &Group) -> Vec<String> {
    let mut v: Vec<String> = g
        .complexes("voltage_map")
        .map(|vs| show_list(Some(vs)))
        .collect();
    v.sort();
    v
}

fn operating_conditions(g: &Group) -> Vec<&Group> {
    let mut v: Vec<&Group> = g.groups("operating_conditions").collect();
    v.sort_by(|a, b| a.args.cmp(&b.args));
    v
}

/// Why `b`'s header cannot share `a`'s, naming the attribute.
fn header_difference(a: &Group, b: &Group, a_label: &str) -> Option<String> {
    for attr in SAME_ATTRS {
        let (x, y) = (a.attr(attr), b.attr(attr));
        if x != y {
            return Some(format!(
                "{attr} is {} but {} in {a_label}",
                show(y),
                show(x)
            ));
        }
    }
    let attr = "capacitive_load_unit";
    let (x, y) = (a.complex(attr), b.complex(attr));
    if x != y {
        return Some(format!(
            "{attr} is {} but {} in {a_label}",
            show_list(y),
            show_list(x)
        ));
    }
    let (x, y) = (voltage_maps(a), voltage_maps(b));
    if x != y {
        return Some(format!(
            "voltage_map entries are [{}] but [{}] in {a_label}",
            y.join(" "),
            x.join(" ")
        ));
    }
    let (x, y) = (operating_conditions(a), operating_conditions(b));
    if x != y {
        let names = |v: &[&Group]| {
            v.iter()
                .map(|g| g.arg().to_string())
                .collect::<Vec<_>>()
                .join(", ")
        };
        let which = if names(&x) == names(&y) {
            "differ in content"
        } else {
            "differ in names"
        };
        return Some(format!(
            "operating_conditions ({}) {which} from those of {a_label} ({})",
            names(&y),
            names(&x)
        ));
    }
    None
}

/// The complex attributes that hold a table's numbers.
const TABLE_ATTRS: &[&str] = &["index_1", "index_2", "index_3", "values"];

/// A group as its path names it: `cell_rise ("del_1_7_7")`, and a timing
/// or internal_power group by its related_pin, as they have no name.
fn group_label(g: &Group) -> String {
    let args = g.args.iter().map(|a| format!("\"{a}\"")).collect::<Vec<_>>().join(", ");
    match g.attr("related_pin").and_then(Value::as_str) {
        Some(p) if g.args.is_empty() => format!("{} (related_pin {p})", g.name),
        _ => format!("{} ({args})", g.name),
    }
}

/// Read every number of every index and values attribute in `g` and below
/// and write it back in the project's number format (ast::format_number),
/// so the merged file holds numbers only, written one way. A piece that is
/// not a number fails, naming the cell (or the header), the group path,
/// the attribute and its text; it is never passed through for a tool to
/// warn about.
fn renumber_tables(g: &mut Group, cell: Option<&str>, path: &mut Vec<String>) -> Result<(), String> {
    for it in g.items.iter_mut() {
        match it {
            Item::Complex(n, vs) if TABLE_ATTRS.contains(&n.as_str()) => {
                for v in vs.iter_mut() {
                    let xs = numbers(std::slice::from_ref(v)).map_err(|e| {
                        let place = match cell {
                            Some(c) => format!("cell `{c}`"),
                            None => "library header".to_string(),
                        };
                        format!("{place}, group {}: {n}: {e}", path.join(" / "))
                    })?;
                    *v = match v {
                        Value::Number(_) => Value::Number(xs[0]),
                        _ => Value::Str(xs.iter().map(|x| format_number(*x)).collect::<Vec<_>>().join(", ")),
                    };
                }
            }
            Item::Group(sub) => {
                let cell = if sub.name == "cell" && cell.is_none() { Some(sub.arg().to_string()) } else { cell.map(str::to_string) };
                path.push(group_label(sub));
                renumber_tables(sub, cell.as_deref(), path)?;
                path.pop();
            }
            _ => {}
        }
    }
    Ok(())
}

fn merge_labelled(libs: &[Group], labels: &[String], name: &str) -> Result<Group, LibertyError> {
    let mut libs = libs.to_vec();
    for (lib, label) in libs.iter_mut().zip(labels) {
        let mut path = vec![group_label(lib)];
        renumber_tables(lib, None, &mut path).map_err(|m| LibertyError::new(label, m))?;
    }
    let libs = &libs[..];
    let Some(first) = libs.first() else {
        return Err(LibertyError::new(name, "no libraries to merge"));
    };
    let mut header: Vec<Item> = Vec::new();
    let mut cells: Vec<Item> = Vec::new();
    let mut cell_from: HashMap<String, usize> = HashMap::new();
    for (k, (lib, label)) in libs.iter().zip(labels).enumerate() {
        let err = |m: String| LibertyError::new(label, m);
        if k > 0 {
            if let Some(m) = header_difference(first, lib, &labels[0]) {
                return Err(err(m));
            }
        }
        for it in &lib.items {
            match it {
                Item::Group(g) if g.name == "cell" => {
                    if let Some(j) = cell_from.insert(g.arg().to_string(), k) {
                        return Err(err(format!("cell `{}` is also in {}", g.arg(), labels[j])));
                    }
                    cells.push(it.clone());
                }
                _ if k == 0 => header.push(it.clone()),
                // A user attribute a later library declares (a latch's
                // violation_delay_degrade_pct) is declared in the merged
                // header too, beside the first library's declarations; the
                // same attribute declared otherwise is an error.
                Item::Complex(n, vs) if n == "define" => {
                    let same_attr = |h: &Item| matches!(h, Item::Complex(m, ws) if m == "define" && ws.first() == vs.first() && ws.get(1) == vs.get(1));
                    match header.iter().find(|h| same_attr(h)) {
                        Some(Item::Complex(_, ws)) if ws == vs => {}
                        Some(_) => return Err(err(format!("define {} is declared differently in an earlier library", show_list(Some(vs))))),
                        None => {
                            let at = header.iter().rposition(|h| matches!(h, Item::Complex(m, _) if m == "define")).map_or(0, |p| p + 1);
                            header.insert(at, it.clone());
                        }
                    }
                }
                Item::Group(g) if TEMPLATES.contains(&g.name.as_str()) => {
                    let known = header.iter().find_map(|h| match h {
                        Item::Group(h) if h.name == g.name && h.args == g.args => Some(h),
                        _ => None,
                    });
                    match known {
                        None => header.push(it.clone()),
                        Some(h) if h == g => {}
                        Some(_) => {
                            return Err(err(format!(
                                "{} `{}` is defined differently in an earlier library",
                                g.name,
                                g.arg()
                            )))
                        }
                    }
                }
                _ => {}
            }
        }
    }
    header.extend(cells);
    Ok(Group {
        name: first.name.clone(),
        args: vec![name.to_string()],
        items: header,
    })
}

/// Merges parsed libraries into one named `name`. Errors name the library
/// by its position and name.
pub fn merge_libraries(libs: &[Group], name: &str) -> Result<Group, LibertyError> {
    let labels: Vec<String> = libs
        .iter()
        .enumerate()
        .map(|(k, g)| format!("library #{} `{}`", k + 1, g.arg()))
        .collect();
    merge_labelled(libs, &labels, name)
}

/// Reads and merges library files; errors name the file.
pub fn merge_library_files(paths: &[impl AsRef<Path>], name: &str) -> Result<Group, LibertyError> {
    let libs = paths
        .iter()
        .map(|p| read_liberty(p.as_ref()))
        .collect::<Result<Vec<_>, _>>()?;
    let labels: Vec<String> = paths
        .iter()
        .map(|p| p.as_ref().display().to_string())
        .collect();
    merge_labelled(&libs, &labels, name)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse::parse_liberty;

    fn lib(name: &str, extra_header: &str, cells: &[&str]) -> String {
        let cells: String = cells
            .iter()
            .map(|c| format!("    cell (\"{c}\") {{ area : 1; }}\n"))
            .collect();
        format!(
            r#"library ("{name}") {{
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    input_threshold_pct_rise : 50;
    slew_upper_threshold_pct_rise : 80;
    nom_temperature : 25;
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0);
    operating_conditions ("tt") {{ voltage : 1.8; temperature : 25; }}
    lu_table_template ("del_2") {{ variable_1 : "input_net_transition"; index_1("1, 2"); }}
{extra_header}{cells}}}
"#
        )
    }

    fn parse(text: &str) -> Group {
        parse_liberty(text, "t.lib").unwrap()
    }

    fn cell_names(g: &Group) -> Vec<&str> {
        g.groups("cell").map(|c| c.arg()).collect()
    }

    #[test]
    fn header_from_first_and_cells_in_order() {
        let a = parse(&lib("a", "    revision : 1;\n", &["inv_4", "nand3_1"]));
        let b = parse(&lib("b", "    revision : 2;\n", &["o21ai_1"]));
        let m = merge_libraries(&[a.clone(), b], "merged").unwrap();
        assert_eq!((m.name.as_str(), m.arg()), ("library", "merged"));
        assert_eq!(cell_names(&m), vec!["inv_4", "nand3_1", "o21ai_1"]);
        assert_eq!(m.attr("revision"), Some(&Value::Number(1.0)));
        // Header items keep the first library's order, and come before cells.
        let non_cell: Vec<&Item> = a
            .items
            .iter()
            .filter(|it| !matches!(it, Item::Group(g) if g.name == "cell"))
            .collect();
        assert_eq!(
            m.items[..non_cell.len()].iter().collect::<Vec<_>>(),
            non_cell
        );
        assert_eq!(parse_liberty(&m.to_string(), "merged").unwrap(), m);
        // In the other order, the other header and cell order.
        let b = parse(&lib("b", "    revision : 2;\n", &["o21ai_1"]));
        let m = merge_libraries(&[b, a], "merged").unwrap();
        assert_eq!(cell_names(&m), vec!["o21ai_1", "inv_4", "nand3_1"]);
        assert_eq!(m.attr("revision"), Some(&Value::Number(2.0)));
    }

    #[test]
    fn voltage_map_order_does_not_matter() {
        let a = parse(&lib("a", "", &["x"]));
        let b = parse(&lib("b", "", &["y"]).replace(
            "voltage_map(\"VPWR\", 1.8);\n    voltage_map(\"VGND\", 0);",
            "voltage_map(\"VGND\", 0);\n    voltage_map(\"VPWR\", 1.8);",
        ));
        assert!(merge_libraries(&[a, b], "m").is_ok());
    }

    fn merge_err(from: &str, to: &str) -> LibertyError {
        let a = parse(&lib("a", "", &["x"]));
        let text = lib("b", "", &["y"]);
        let changed = text.replacen(from, to, 1);
        assert_ne!(changed, text, "test edit `{from}` did not apply");
        merge_libraries(&[a, parse(&changed)], "m").unwrap_err()
    }

    #[test]
    fn differing_headers_fail_naming_library_and_attribute() {
        for (from, to, attr) in [
            ("\"1ns\"", "\"1ps\"", "time_unit"),
            ("(1, \"pf\")", "(1, \"ff\")", "capacitive_load_unit"),
            (
                "input_threshold_pct_rise : 50",
                "input_threshold_pct_rise : 40",
                "input_threshold_pct_rise",
            ),
            (
                "slew_upper_threshold_pct_rise : 80",
                "slew_upper_threshold_pct_rise : 90",
                "slew_upper_threshold_pct_rise",
            ),
            (
                "slew_upper_threshold_pct_rise : 80;",
                "",
                "slew_upper_threshold_pct_rise",
            ),
            (
                "nom_temperature : 25",
                "nom_temperature : 100",
                "nom_temperature",
            ),
            (
                "voltage_map(\"VPWR\", 1.8)",
                "voltage_map(\"VPWR\", 1.6)",
                "voltage_map",
            ),
            ("voltage_map(\"VGND\", 0);", "", "voltage_map"),
            (
                "temperature : 25; }",
                "temperature : 100; }",
                "operating_conditions",
            ),
            (
                "operating_conditions (\"tt\")",
                "operating_conditions (\"ss\")",
                "operating_conditions",
            ),
        ] {
            let e = merge_err(from, to);
            assert_eq!(e.label, "library #2 `b`", "{e}");
            assert!(
                e.message.contains(attr) && e.message.contains("library #1 `a`"),
                "{attr}: {e}"
            );
        }
    }

    #[test]
    fn templates_are_joined() {
        let a = parse(&lib("a", "", &["x"]));
        let b = parse(&lib("b", "    power_lut_template (\"p1\") { variable_1 : \"input_transition_time\"; index_1(\"1\"); }\n", &["y"]));
        let m = merge_libraries(&[a, b], "m").unwrap();
        assert!(m.group("power_lut_template", "p1").is_some());
        assert!(m.group("lu_table_template", "del_2").is_some());
        assert_eq!(m.groups("lu_table_template").count(), 1);
        let e = merge_err("index_1(\"1, 2\")", "index_1(\"1, 3\")");
        assert!(
            e.message
                .contains("lu_table_template `del_2` is defined differently"),
            "{e}"
        );
    }

    /// A define of a later library joins the merged header once, in
    /// either order of the libraries; one declared otherwise fails.
    #[test]
    fn defines_are_joined() {
        let d = "    define(violation_delay_degrade_pct, timing, string);\n";
        let defines = |m: &Group| m.complexes("define").map(|v| show_list(Some(v))).collect::<Vec<_>>();
        for order in [[0, 1], [1, 0]] {
            let libs = [parse(&lib("a", "", &["x"])), parse(&lib("b", d, &["y"]))];
            let m = merge_libraries(&[libs[order[0]].clone(), libs[order[1]].clone()], "m").unwrap();
            assert_eq!(defines(&m), vec!["(violation_delay_degrade_pct, timing, string)"], "{order:?}");
            assert_eq!(parse_liberty(&m.to_string(), "m").unwrap(), m);
        }
        let twice = merge_libraries(&[parse(&lib("a", d, &["x"])), parse(&lib("b", d, &["y"]))], "m").unwrap();
        assert_eq!(defines(&twice).len(), 1);
        let e = merge_libraries(&[parse(&lib("a", d, &["x"])), parse(&lib("b", &d.replace("string", "float"), &["y"]))], "m").unwrap_err();
        assert!(e.to_string().contains("define (violation_delay_degrade_pct, timing, float) is declared differently"), "{e}");
    }

    #[test]
    fn duplicate_cells_and_empty_input_fail() {
        let a = parse(&lib("a", "", &["x"]));
        let b = parse(&lib("b", "", &["x"]));
        let e = merge_libraries(&[a, b], "m").unwrap_err();
        assert!(
            e.to_string().contains("cell `x` is also in library #1 `a`"),
            "{e}"
        );
        assert!(merge_libraries(&[], "m")
            .unwrap_err()
            .to_string()
            .contains("no libraries"));
    }

    /// A piece of a table that is not a number fails the merge, naming the
    /// file, the cell, the group and the text; one bad table among good
    /// ones is enough.
    #[test]
    fn a_table_value_that_is_not_a_number_fails_naming_file_cell_group_and_text() {
        let table = |values: &str| {
            format!(
                "pin (\"Y\") {{ direction : output; timing () {{ related_pin : \"A\"; cell_rise (\"del_2\") {{ index_1(\"1, 2\"); values({values}); }} }} }}"
            )
        };
        let with_cell = |name: &str, body: &str| {
            let cell = format!("{name}_c");
            let text = lib(name, "", &[&cell]);
            let plain = format!("cell (\"{cell}\") {{ area : 1; }}");
            assert!(text.contains(&plain));
            text.replace(&plain, &format!("cell (\"{cell}\") {{ area : 1; {body} }}"))
        };
        let dir = std::env::temp_dir().join(format!("irsmith-merge-nan-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let (pa, pb) = (dir.join("a.lib"), dir.join("b.lib"));
        std::fs::write(&pa, with_cell("a", &table("\"0.1, 0.2\""))).unwrap();
        std::fs::write(&pb, with_cell("b", &table("\"0.1, abc\""))).unwrap();
        let e = merge_library_files(&[&pa, &pb], "m").unwrap_err();
        assert_eq!(e.label, pb.display().to_string(), "{e}");
        for part in ["cell `b_c`", "cell_rise (\"del_2\")", "timing (related_pin A)", "values", "`abc`", "\"0.1, abc\""] {
            assert!(e.message.contains(part), "{part}: {e}");
        }
        // In the other order the bad file is still the one named.
        let e = merge_library_files(&[&pb, &pa], "m").unwrap_err();
        assert_eq!(e.label, pb.display().to_string(), "{e}");
        // An index too, and a bare word.
        std::fs::write(&pb, with_cell("b", &table("\"0.1, 0.2\"")).replace("index_1(\"1, 2\")", "index_1(\"1, 2x\")")).unwrap();
        let e = merge_library_files(&[&pa, &pb], "m").unwrap_err();
        assert!(e.message.contains("index_1") && e.message.contains("`2x`"), "{e}");
        std::fs::write(&pb, with_cell("b", &table("\"0.1\", nan"))).unwrap();
        assert!(merge_library_files(&[&pa, &pb], "m").is_err());
        // Good numbers pass and are written in the project's format.
        std::fs::write(&pb, with_cell("b", &table("\"0.12247399999999999, 2.50\""))).unwrap();
        let m = merge_library_files(&[&pa, &pb], "m").unwrap();
        assert!(m.to_string().contains("values(\"0.122474, 2.5\")"), "{m}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn files_are_named_in_errors() {
        let dir = std::env::temp_dir().join(format!("irsmith-merge-test-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let (pa, pb) = (dir.join("a.lib"), dir.join("b.lib"));
        std::fs::write(&pa, lib("a", "", &["x"])).unwrap();
        std::fs::write(&pb, lib("b", "", &["y"]).replace("\"1ns\"", "\"1ps\"")).unwrap();
        let e = merge_library_files(&[&pa, &pb], "m").unwrap_err();
        assert_eq!(e.label, pb.display().to_string());
        assert!(
            e.message.contains("time_unit") && e.message.contains(&pa.display().to_string()),
            "{e}"
        );
        std::fs::write(&pb, lib("b", "", &["y"])).unwrap();
        let m = merge_library_files(&[&pa, &pb], "m").unwrap();
        assert_eq!(cell_names(&m), vec!["x", "y"]);
        let missing = dir.join("nokit.lib");
        let e = merge_library_files(&[&pa, &missing], "m").unwrap_err();
        assert!(
            e.to_string().contains("nokit.lib") && e.message.contains("cannot read"),
            "{e}"
        );
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
