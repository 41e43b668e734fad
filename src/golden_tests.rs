//! Byte-exact golden files of what the product writes from fixed inputs:
//! the verdicts file that `irsmith validate` writes (judged from the
//! synthetic fixture models against direct runs with planted misses of
//! every kind of entry) and the Liberty that `irsmith predict` writes at a
//! fixed hold-out point from those models and verdicts, with the missed
//! entries left out. A move of code that must not change behaviour keeps
//! these bytes. The golden files are written only with IRSMITH_BLESS=1;
//! otherwise a missing or different file fails.
use crate::validate::fixtures::{gate_case_with, header, models};
use crate::validate::{judge_sets, SetRuns};
use crate::validate::verdicts::verdicts_path;
use crate::sim::constraint::CellConstraints;
use crate::sim::result::CellResult;
use std::path::{Path, PathBuf};

fn golden_dir() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/golden")
}

/// Compares `got` with the golden file `name`, or writes it under
/// IRSMITH_BLESS=1. Returns a description of a difference.
fn compare(name: &str, got: &[u8]) -> Option<String> {
    let p = golden_dir().join(name);
    if std::env::var("IRSMITH_BLESS").as_deref() == Ok("1") {
        std::fs::create_dir_all(golden_dir()).unwrap();
        std::fs::write(&p, got).unwrap();
        return None;
    }
    match std::fs::read(&p) {
        Err(e) => Some(format!("{}: cannot read the golden file ({e}); IRSMITH_BLESS=1 writes it", p.display())),
        Ok(want) if want != got => {
            let at = want.iter().zip(got).position(|(a, b)| a != b).unwrap_or(want.len().min(got.len()));
            Some(format!("{}: differs at byte {at} ({} bytes golden, {} written)", p.display(), want.len(), got.len()))
        }
        Ok(_) => None,
    }
}

/// One planted miss of each kind in the corners set: a delay table
/// (nand2_1), an internal-power table (xnor2_1), a pin capacitance (inv_4,
/// which leaves the cell out whole), a leakage state (o21ai_1), an
/// input-pin power (nand3_1).
fn plant(set: &str, rs: &mut Vec<CellResult>) {
    if set != "corners" {
        return;
    }
    for r in rs.iter_mut() {
        match r.cell.as_str() {
            "nand2_1" => r.arcs[0].cell_rise = r.arcs[0].cell_rise.map(|v| v * 1.1),
            "xnor2_1" => r.arcs[0].rise_power = r.arcs[0].rise_power.map(|v| v * 1.3),
            "inv_4" => r.pin_caps[0].fall *= 1.1,
            "o21ai_1" => {
                let n = r.leakage.len() - 1;
                r.leakage[n].current *= 1.2;
            }
            "nand3_1" => r.input_power[0].fall_power = r.input_power[0].fall_power.map(|v| v * 2.0),
            _ => {}
        }
    }
}

/// A planted miss of one latch constraint group (dlxtp_1's first).
fn plant_cons(set: &str, cs: &mut Vec<CellConstraints>) {
    if set != "corners" {
        return;
    }
    for c in cs.iter_mut() {
        c.constraints[0].rise_constraint = c.constraints[0].rise_constraint.map(|v| v * 1.5 + 20e-12);
    }
}

#[test]
fn validate_and_predict_write_the_golden_bytes() {
    let m = models();
    let c = gate_case_with("golden", &[], &m, &plant, &plant_cons, true);
    // The sets as `validate` reads them back from the written results.
    let cells: Vec<&'static crate::cells::CellDef> = m.iter().map(|x| crate::cells::find(&x.cell).unwrap()).collect();
    let mut sets = Vec::new();
    for s in crate::validate::verdicts::VERDICT_SETS {
        sets.push(SetRuns {
            set: s.to_string(),
            points: crate::flow::point_set(s).unwrap(),
            direct: crate::flow::read_results(&c.paths.results(s)).unwrap(),
            constraints: crate::flow::set_constraints(&c.paths, &cells, s).unwrap(),
        });
    }
    let (_, sha) = crate::flow::read_model_file(&c.paths.model()).unwrap();
    let v = judge_sets(&m, &sha, &header(), &c.dir.join("work"), &sets).unwrap();
    // What `validate` writes, to the file it writes.
    let text = serde_json::to_string_pretty(&v).unwrap();
    crate::flow::write_atomic(&verdicts_path(&c.paths), &text).unwrap();
    let mut bad: Vec<String> = Vec::new();
    bad.extend(compare("verdicts.json", text.as_bytes()));
    let missed: Vec<String> = v.missed().iter().map(|x| format!("{} {}", x.cell, x.entry)).collect();
    assert!(missed.len() >= 6, "the planted misses: {missed:?}");
    // A latch's library carries its constraints, from their nominal file.
    let cons: Vec<CellConstraints> = crate::cells::all().iter().filter(|d| d.latch.is_some()).map(crate::predict::liberty_out::tests::synthetic_constraints).collect();
    crate::flow::write_atomic(&crate::flow::constraints_path(&c.paths, "nominal"), &serde_json::to_string(&cons).unwrap()).unwrap();
    let x = crate::doe::holdout_points()[3];
    let files = crate::flow::predict(&c.paths, "sky130A", &x, &c.dir.join("lib")).unwrap();
    let names: Vec<String> = files.iter().map(|f| f.file_name().unwrap().to_string_lossy().to_string()).collect();
    bad.extend(compare("predict-files.txt", format!("{}\n", names.join("\n")).as_bytes()));
    for (f, n) in files.iter().zip(&names) {
        bad.extend(compare(&format!("predict-{n}"), &std::fs::read(f).unwrap()));
    }
    assert!(bad.is_empty(), "{}", bad.join("\n"));
}
