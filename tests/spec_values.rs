//! The code's limits, ranges, thresholds, corner and the timed path's SDC
//! against SPEC.md, which records the specification's figures with their
//! section. A row that cannot be read, or a key the test expects and SPEC.md
//! lacks, fails.
use irsmith::check::path::chain_sdc;
use irsmith::limits::{CORNER, DELAY_LIMIT, ENERGY_LIMIT, KIT_DELAY_MEDIAN, KIT_POWER_MEDIAN, KIT_WIDER, KIT_WIDER_POOLED_DELAY, KIT_WIDER_POOLED_DELAY_LATCH, LEAKAGE_LIMIT, PATH_LIMIT, TEMP_C, VDD};
use irsmith::point::{DVTH_HALF_RANGE_V, L_RATIO_MAX, L_RATIO_MIN, W_RATIO_MAX, W_RATIO_MIN};
use std::collections::BTreeMap;
use std::path::Path;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// key -> value text from SPEC.md's table.
fn spec_table(text: &str) -> Result<BTreeMap<String, String>, String> {
    let mut m = BTreeMap::new();
    let mut in_table = false;
    for (n, line) in text.lines().enumerate() {
        let l = line.trim();
        if l.starts_with("| key |") {
            in_table = true;
            continue;
        }
        if !in_table {
            continue;
        }
        if l.starts_with("|---") {
            continue;
        }
        if !l.starts_with('|') {
            if !m.is_empty() {
                break;
            }
            continue;
        }
        let cells: Vec<&str> = l.trim_matches('|').split('|').map(|c| c.trim()).collect();
        if cells.len() != 3 || cells[0].is_empty() || cells[1].is_empty() || cells[2].is_empty() {
            return Err(format!("SPEC.md line {}: not a `| key | value | section |` row: {l}", n + 1));
        }
        if m.insert(cells[0].to_string(), cells[1].to_string()).is_some() {
            return Err(format!("SPEC.md line {}: key {} twice", n + 1, cells[0]));
        }
    }
    if m.is_empty() {
        return Err("SPEC.md has no `| key | value | section |` table".into());
    }
    Ok(m)
}

fn num(m: &BTreeMap<String, String>, key: &str) -> f64 {
    let v = m.get(key).unwrap_or_else(|| panic!("SPEC.md has no row {key}"));
    v.parse().unwrap_or_else(|_| panic!("SPEC.md row {key}: '{v}' is not a number"))
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1e-30)
}

/// The wider kit bounds, `kit.wider.<class>` rows, against the code's
/// KIT_WIDER, both ways: every code figure has its row with the same value,
/// every row its code figure. A row that does not read is an error.
fn wider_rows_match_code(m: &BTreeMap<String, String>, code: &[(&str, f64)]) -> Result<(), String> {
    let mut bad = Vec::new();
    for (k, v) in m.iter().filter(|(k, _)| k.starts_with("kit.wider.")) {
        let class = &k["kit.wider.".len()..];
        let val: f64 = v.parse().map_err(|_| format!("SPEC.md row {k}: '{v}' is not a number"))?;
        match code.iter().find(|(c, _)| *c == class) {
            Some((_, c)) if close(*c, val) => {}
            Some((_, c)) => bad.push(format!("{k}: SPEC.md {val}, code {c}")),
            None => bad.push(format!("{k}: SPEC.md has it, the code has no wider bound for {class}")),
        }
    }
    for (class, c) in code {
        if !m.contains_key(&format!("kit.wider.{class}")) {
            bad.push(format!("kit.wider.{class}: the code has {c}, SPEC.md has no row"));
        }
    }
    if bad.is_empty() {
        Ok(())
    } else {
        Err(bad.join("\n"))
    }
}

#[test]
fn wider_kit_bounds_match_spec_md() {
    let text = std::fs::read_to_string(root().join("SPEC.md")).expect("SPEC.md at the project root");
    let m = spec_table(&text).unwrap();
    assert!(!KIT_WIDER.is_empty());
    wider_rows_match_code(&m, KIT_WIDER).unwrap();
    // Each figure has its measured reason under its own heading.
    for (class, _) in KIT_WIDER {
        assert!(text.contains(&format!("## A wider kit bound for {class}")), "SPEC.md gives no reason for the wider bound of {class}");
    }
    assert!(text.contains("## A wider kit bound for the pooled delay median"), "SPEC.md gives no reason for the wider pooled bound");
    // At most twice the specification's figure, and above it.
    assert!(KIT_WIDER_POOLED_DELAY > KIT_DELAY_MEDIAN && KIT_WIDER_POOLED_DELAY <= 2.0 * KIT_DELAY_MEDIAN);
}

/// The text of SPEC.md's section `heading`, to the next heading.
fn section<'a>(text: &'a str, heading: &str) -> &'a str {
    let at = text.find(heading).unwrap_or_else(|| panic!("SPEC.md has no section {heading}"));
    let rest = &text[at + heading.len()..];
    &rest[..rest.find("\n## ").unwrap_or(rest.len())]
}

/// Each wider figure is fixed and applied per cell: its section names the
/// run it was measured on, applies it where the cell's own hvt copy is
/// within the specification's figure, and sets no condition on the run's
/// other cells (a run-wide least shift made a cell added to cells/ fail
/// four untouched cells).
#[test]
fn each_wider_figure_is_fixed_and_applied_per_cell() {
    let text = std::fs::read_to_string(root().join("SPEC.md")).unwrap();
    let mut headings: Vec<String> = KIT_WIDER.iter().map(|(c, _)| format!("## A wider kit bound for {c}")).collect();
    headings.push("## A wider kit bound for the pooled delay median".into());
    headings.push("## A wider kit bound for the latch's pooled delay median".into());
    for h in &headings {
        let s = section(&text, h).replace('\n', " ");
        assert!(s.contains("irsmith check kit") && s.contains("ngspice-45"), "{h}: no named run");
        assert!(s.contains("own hvt copy") && s.contains("whatever other cells") || s.contains("own hvt copy") && s.contains("never changes another cell's verdict"), "{h}: not applied per cell");
        for run_wide in ["stands only while", "drops the wider bound", "least shift of that run", "least latch shift of that run"] {
            assert!(!s.contains(run_wide), "{h}: a run-wide condition: {run_wide}");
        }
    }
}

/// The row removed, its value garbled or changed, or a row the code does
/// not have: each fails.
#[test]
fn missing_or_garbled_wider_row_fails() {
    let text = std::fs::read_to_string(root().join("SPEC.md")).unwrap();
    let (class, v) = KIT_WIDER[0];
    let key = format!("| kit.wider.{class} | ");
    let line = text.lines().find(|l| l.starts_with(&key)).expect("the row").to_string();
    let cases = [
        ("removed", text.replace(&format!("{line}\n"), "")),
        ("garbled value", text.replace(&line, &line.replacen(&format!("| {v} |"), "| 0.33x |", 1))),
        ("other value", text.replace(&line, &line.replacen(&format!("| {v} |"), &format!("| {} |", v + 0.01), 1))),
        ("extra class", text.replace(&line, &format!("{line}\n| kit.wider.cell_fall | 0.30 | s |"))),
    ];
    for (what, t) in cases {
        assert_ne!(t, text, "{what}: the case did not change SPEC.md");
        let r = spec_table(&t).and_then(|m| wider_rows_match_code(&m, KIT_WIDER));
        assert!(r.is_err(), "{what}: passed");
    }
    // A row without its section column does not read at all.
    assert!(spec_table(&text.replace(&line, &format!("| kit.wider.{class} | {v} |"))).is_err());
}

/// Each row against its code figure: a row missing, a value that does not
/// read or one that differs is an error naming the row.
fn rows_match_code(m: &BTreeMap<String, String>, checks: &[(&str, f64)]) -> Result<(), String> {
    let mut bad = Vec::new();
    for (k, code) in checks {
        match m.get(*k).map(|v| v.parse::<f64>().map_err(|_| v)) {
            None => bad.push(format!("{k}: SPEC.md has no row, the code has {code}")),
            Some(Err(v)) => bad.push(format!("{k}: SPEC.md '{v}' is not a number")),
            Some(Ok(s)) if !close(s, *code) => bad.push(format!("{k}: SPEC.md {s}, code {code}")),
            Some(Ok(_)) => {}
        }
    }
    if bad.is_empty() {
        Ok(())
    } else {
        Err(bad.join("\n"))
    }
}

/// The paper's figures the fit report prints for comparison, and the CI
/// budget, with the constants that hold them.
fn comparison_rows() -> Vec<(&'static str, f64)> {
    vec![
        ("paper.adj_r2_delay", irsmith::predict::fit_report::PAPER_ADJ_R2_DELAY),
        ("paper.adj_r2_leakage", irsmith::predict::fit_report::PAPER_ADJ_R2_LEAKAGE),
        ("ci.minutes", irsmith::limits::CI_MINUTES as f64),
    ]
}

/// Each of those rows removed, garbled, or one in its last printed digit
/// off either way: each fails, naming the row; the file as it is passes.
#[test]
fn comparison_rows_missing_garbled_or_off_by_a_digit_fail() {
    let text = std::fs::read_to_string(root().join("SPEC.md")).unwrap();
    let rows = comparison_rows();
    rows_match_code(&spec_table(&text).unwrap(), &rows).unwrap();
    for (key, v, step) in [("paper.adj_r2_delay", "0.995", 0.001), ("paper.adj_r2_leakage", "0.968", 0.001), ("ci.minutes", "60", 1.0)] {
        let line = text.lines().find(|l| l.starts_with(&format!("| {key} | "))).expect("the row").to_string();
        let at = |x: f64| line.replacen(&format!("| {v} |"), &format!("| {} |", (x * 1000.0).round() / 1000.0), 1);
        let n: f64 = v.parse().unwrap();
        let cases = [
            ("removed", text.replace(&format!("{line}\n"), "")),
            ("garbled", text.replace(&line, &line.replacen(&format!("| {v} |"), "| O.995 |", 1))),
            ("one digit up", text.replace(&line, &at(n + step))),
            ("one digit down", text.replace(&line, &at(n - step))),
        ];
        for (what, t) in cases {
            assert_ne!(t, text, "{key} {what}: the case did not change SPEC.md");
            let e = rows_match_code(&spec_table(&t).unwrap(), &rows).unwrap_err();
            assert!(e.starts_with(key) && !e.contains('\n'), "{key} {what}: {e}");
        }
    }
}

#[test]
fn code_matches_spec_md() {
    let text = std::fs::read_to_string(root().join("SPEC.md")).expect("SPEC.md at the project root");
    let m = spec_table(&text).unwrap();
    rows_match_code(&m, &comparison_rows()).unwrap();
    let checks: Vec<(&str, f64)> = vec![
        ("holdout.points", irsmith::doe::holdout_points().len() as f64),
        ("kit.wider_pooled.delay", KIT_WIDER_POOLED_DELAY),
        ("kit.wider_pooled.latch_delay", KIT_WIDER_POOLED_DELAY_LATCH),
        ("holdout.delay.rel", DELAY_LIMIT.rel),
        ("holdout.delay.abs_s", DELAY_LIMIT.abs),
        ("holdout.energy.rel", ENERGY_LIMIT.rel),
        ("holdout.energy.abs_j", ENERGY_LIMIT.abs),
        ("holdout.leakage.rel", LEAKAGE_LIMIT.rel),
        ("holdout.leakage.abs_a", LEAKAGE_LIMIT.abs),
        ("kit.delay_median", KIT_DELAY_MEDIAN),
        ("kit.power_median", KIT_POWER_MEDIAN),
        ("path.limit", PATH_LIMIT),
        ("range.dvth_v", DVTH_HALF_RANGE_V),
        ("range.l_ratio_min", L_RATIO_MIN),
        ("range.l_ratio_max", L_RATIO_MAX),
        ("range.w_ratio_min", W_RATIO_MIN),
        ("range.w_ratio_max", W_RATIO_MAX),
        ("corner.temp_c", TEMP_C),
        ("corner.vdd_v", VDD),
        ("fit.terms", irsmith::fit::NTERMS as f64),
    ];
    let mut bad = Vec::new();
    for (k, code) in &checks {
        let s = num(&m, k);
        if !close(s, *code) {
            bad.push(format!("{k}: SPEC.md {s}, code {code}"));
        }
    }
    assert_eq!(m.get("corner.name").map(String::as_str), Some(CORNER));
    let sdc = chain_sdc(root()).expect("tests/cases/chain.sdc");
    if !close(num(&m, "path.sdc.input_transition_ns"), sdc.input_transition_ns) {
        bad.push(format!("path SDC input transition {} differs from SPEC.md", sdc.input_transition_ns));
    }
    if !close(num(&m, "path.sdc.load_pf"), sdc.load_pf) {
        bad.push(format!("path SDC load {} differs from SPEC.md", sdc.load_pf));
    }
    assert!(bad.is_empty(), "code differs from SPEC.md:\n{}", bad.join("\n"));
}

/// The thresholds and corner are read from the shipped header at run time;
/// SPEC.md records what that header says, and the conditions a deck gets
/// must be those values.
#[test]
fn header_conditions_match_spec_md() {
    let text = std::fs::read_to_string(root().join("SPEC.md")).unwrap();
    let m = spec_table(&text).unwrap();
    let kit = irsmith::deck::Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
    let (_, h) = irsmith::liberty::read_library(&kit.liberty_tt).unwrap();
    let c = irsmith::sim::characterise::conditions_from_header(&h, "tt");
    for (k, v) in [
        ("threshold.input_pct", c.input_threshold_pct_rise),
        ("threshold.input_pct", c.input_threshold_pct_fall),
        ("threshold.output_pct", c.output_threshold_pct_rise),
        ("threshold.output_pct", c.output_threshold_pct_fall),
        ("threshold.slew_lower_pct", c.slew_lower_pct_rise),
        ("threshold.slew_lower_pct", c.slew_lower_pct_fall),
        ("threshold.slew_upper_pct", c.slew_upper_pct_rise),
        ("threshold.slew_upper_pct", c.slew_upper_pct_fall),
        ("threshold.slew_derate", c.slew_derate),
        ("corner.temp_c", c.temp_c),
        ("corner.vdd_v", c.vdd),
    ] {
        assert!(close(num(&m, k), v), "{k}: SPEC.md {} vs header-derived {v}", num(&m, k));
    }
    assert_eq!(c.corner, m["corner.name"]);
    assert_eq!(m.get("grid.source").map(String::as_str), Some("kit-cell-cell_rise"));
}

#[test]
fn garbled_spec_table_fails() {
    assert!(spec_table("no table here").is_err());
    assert!(spec_table("| key | value | section |\n|---|---|---|\n| a | 1 |\n").is_err());
    assert!(spec_table("| key | value | section |\n|---|---|---|\n| a | 1 | s |\n| a | 2 | s |\n").is_err());
    let m = spec_table("| key | value | section |\n|---|---|---|\n| a | 1 | s |\n").unwrap();
    assert_eq!(m["a"], "1");
}

/// The pair fits' five levels (paper, Sections 3.1 and 3.2) against the
/// code's LEVELS, and the limits their direct check uses against the
/// held-out rows; a row one level off fails.
#[test]
fn the_pair_levels_and_the_pair_check_limits_are_spec_mds() {
    let text = std::fs::read_to_string(root().join("SPEC.md")).unwrap();
    let read = |t: &str| -> Result<Vec<f64>, String> {
        let m = spec_table(t)?;
        let v = m.get("pairs.levels").ok_or("SPEC.md has no row pairs.levels")?;
        v.split(',')
            .map(|x| {
                let x = x.trim();
                match x.split_once('/') {
                    Some((a, b)) => Ok(a.trim().parse::<f64>().map_err(|e| e.to_string())? / b.trim().parse::<f64>().map_err(|e| e.to_string())?),
                    None => x.parse::<f64>().map_err(|e| format!("'{x}': {e}")),
                }
            })
            .collect()
    };
    let code = irsmith::pairs::design::LEVELS;
    let same = |v: &[f64]| v.len() == code.len() && v.iter().zip(code).all(|(a, b)| close(*a, b));
    assert!(same(&read(&text).unwrap()), "SPEC.md pairs.levels against pairs::design::LEVELS");
    assert!(!same(&read(&text.replace("| pairs.levels | -1, -1/3, 0, 1/3, 1 |", "| pairs.levels | -1, -1/2, 0, 1/2, 1 |")).unwrap()));
    assert!(read(&text.replace("| pairs.levels | -1, -1/3, 0, 1/3, 1 |", "| pairs.levels | -1, -1/3, 0, one third, 1 |")).is_err());
    // The pair check's limits are the held-out rows'.
    use irsmith::pairs::responses::Kind;
    let m = spec_table(&text).unwrap();
    for (kind, rel, abs) in [(Kind::Delay, "holdout.delay.rel", "holdout.delay.abs_s"), (Kind::Energy, "holdout.energy.rel", "holdout.energy.abs_j"), (Kind::Leakage, "holdout.leakage.rel", "holdout.leakage.abs_a")] {
        let l = kind.limit();
        assert!(close(l.rel, m[rel].parse().unwrap()) && close(l.abs, m[abs].parse().unwrap()), "{kind:?}");
    }
}
