//! `irsmith predict` as a user runs it: the point in physical terms, its
//! help, refused points, where variant files go and what they record, and
//! model files that must not be used. The model comes from `irsmith fit`
//! on results this test writes itself (an exact quadratic in the six
//! variables, so a prediction can be checked against its formula); `fit`
//! runs `ngspice -v` for its header and `predict` reads the kit's tt
//! Liberty header, so both are needed.
use irsmith::point::Coded;
use irsmith::sim::result::{ArcResult, CellResult, Leakage, PinCap};
use irsmith::table::Table;
use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("irsmith-predict-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// A project root whose cell set is inv_4 alone (its two files copied from
/// the project's cells/): the test's results are of inv_4, and `fit`
/// models every cell of its root's cell set.
fn one_cell_root(out: &Path) -> PathBuf {
    let root = out.join("root");
    std::fs::create_dir_all(root.join("cells")).unwrap();
    for f in ["inv_4.toml", "inv_4.spice"] {
        std::fs::copy(Path::new(env!("CARGO_MANIFEST_DIR")).join("cells").join(f), root.join("cells").join(f)).unwrap();
    }
    root
}

/// (exit code, stdout, stderr); a panic is exit code 101.
fn irsmith(out: &Path, args: &[&str]) -> (i32, String, String) {
    let root = one_cell_root(out);
    let cache = out.join("cache");
    let o = Command::new(env!("CARGO_BIN_EXE_irsmith")).args(["--root", root.to_str().unwrap(), "--out", out.to_str().unwrap(), "--cache", cache.to_str().unwrap()]).args(args).output().expect("run irsmith");
    (o.status.code().unwrap_or(-1), String::from_utf8_lossy(&o.stdout).to_string(), String::from_utf8_lossy(&o.stderr).to_string())
}

/// The verdicts `irsmith validate` would write for the model in `out`,
/// with direct runs that are the exact responses `result` gives at the
/// held-out and corner points (so every entry passes), made here without
/// ngspice.
fn write_verdicts(out: &Path) {
    use irsmith::validate::{judge_sets, SetRuns};
    let (file, sha) = irsmith::flow::read_model_file(&out.join("model.json")).unwrap();
    let models = file.cells;
    let kit = irsmith::deck::Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
    let (_, header) = irsmith::liberty::read_library(&kit.liberty_tt).unwrap();
    let sets: Vec<SetRuns> = irsmith::validate::verdicts::VERDICT_SETS
        .iter()
        .map(|s| {
            let points = irsmith::flow::point_set(s).unwrap();
            let direct = points.iter().map(|p| result(&p.point)).collect();
            SetRuns { set: s.to_string(), points, direct, constraints: vec![] }
        })
        .collect();
    let v = judge_sets(&models, &sha, &header, &out.join("check/validate"), &sets).unwrap();
    assert!(v.verdicts.iter().all(|e| e.pass), "an exact quadratic must pass every entry");
    std::fs::write(out.join("verdicts.json"), serde_json::to_string(&v).unwrap()).unwrap();
}

/// No Liberty folder under `out`.
fn nothing_written(out: &Path) -> bool {
    !out.join("lib").exists() && !out.join("lib-variants").exists()
}

#[test]
fn help_states_every_range_unit_and_the_nominal_point() {
    let d = scratch("help");
    let (code, text, _) = irsmith(&d, &["predict", "--help"]);
    assert_eq!(code, 0);
    for s in [
        "--dvth-p", "--dvth-n", "--l-p", "--l-n", "--w-p", "--w-n", "--point", "-100 mV .. +100 mV", "mV or V", "1.00 .. 1.10", "0.90 .. 1.10", "coded (0, 0, -1, -1, 0, 0)",
        "dVth P 0 mV, dVth N 0 mV, L ratio P 1.00, L ratio N 1.00, W ratio P 1.00", "lib-variants", "exclusive",
    ] {
        assert!(text.contains(s), "predict --help lacks '{s}':\n{text}");
    }
}

#[test]
fn refused_points_name_their_variable_and_write_nothing() {
    let cases: [(&[&str], &[&str]); 9] = [
        (&["--dvth-p", "50"], &["--dvth-p 50", "give the unit"]),
        (&["--dvth-n", "-120mV"], &["--dvth-n -120mV", "dVth N", "outside its range -100 mV .. +100 mV"]),
        (&["--dvth-n", "NaNmV"], &["--dvth-n", "not a number"]),
        (&["--l-n", "0.99"], &["--l-n", "L ratio N", "outside its range 1.00 .. 1.10"]),
        (&["--w-p", "1.2"], &["--w-p", "W ratio P", "outside its range 0.90 .. 1.10"]),
        (&["--w-n", "inf"], &["--w-n", "not a number"]),
        (&["--point", "0.5,0,-1,0,nan,0"], &["--point x5 (W ratio P)", "not a number"]),
        (&["--point", "0.5,0,-1.5,0,0,0"], &["--point x3 (L ratio P)", "outside the coded range"]),
        (&["--point", "0.5,0,-1,0,0,0", "--l-n", "1.05"], &["not both"]),
    ];
    for (args, words) in cases {
        let d = scratch("refused");
        let mut a = vec!["predict"];
        a.extend_from_slice(args);
        let (code, _, err) = irsmith(&d, &a);
        assert_eq!(code, 1, "{args:?}: {err}");
        for w in words {
            assert!(err.contains(w), "{args:?}: '{w}' not in: {err}");
        }
        assert!(!err.contains("outside") || !err.contains("not a number"), "{err}");
        assert!(nothing_written(&d), "{args:?} wrote something");
    }
}

// ---- a model fitted from results this test writes ----

const SLEWS: [f64; 3] = [1e-11, 6e-11, 3e-10];
const LOADS: [f64; 3] = [1e-15, 8e-15, 4e-14];

/// The exact responses of the test's inv_4 at coded point x: quadratics
/// (and a leakage whose logarithm is one), every table entry different.
fn delay(x: &Coded, i: usize, j: usize) -> f64 {
    let x = &x.0;
    (2e-11 + 1e-11 * i as f64 + 3e-11 * j as f64) * (1.0 + 0.2 * x[0] + 0.1 * x[3] - 0.05 * x[5] + 0.04 * x[0] * x[3])
}
fn transition(x: &Coded, i: usize, j: usize) -> f64 {
    let x = &x.0;
    (3e-11 + 2e-11 * i as f64 + 5e-11 * j as f64) * (1.0 + 0.15 * x[1] + 0.08 * x[2] + 0.02 * x[1] * x[1])
}
fn energy(x: &Coded, i: usize, j: usize) -> f64 {
    let x = &x.0;
    (4e-15 + 1e-15 * i as f64 + 2e-15 * j as f64) * (1.0 + 0.05 * x[4] + 0.03 * x[0])
}
fn tbl(f: impl Fn(usize, usize) -> f64) -> Table {
    Table::new(SLEWS.to_vec(), LOADS.to_vec(), (0..3).map(|i| (0..3).map(|j| f(i, j)).collect()).collect())
}
fn result(x: &Coded) -> CellResult {
    let arc = ArcResult {
        pin: "A".into(),
        when: None,
        sense: "negative_unate".into(),
        cell_rise: tbl(|i, j| delay(x, i, j)),
        cell_fall: tbl(|i, j| 0.9 * delay(x, i, j)),
        rise_transition: tbl(|i, j| transition(x, i, j)),
        fall_transition: tbl(|i, j| 0.8 * transition(x, i, j)),
        rise_power: tbl(|i, j| energy(x, i, j)),
        fall_power: tbl(|i, j| 0.7 * energy(x, i, j)),
        rise_vpb_energy: None,
        fall_vpb_energy: None,
        out_after_input_rise: 0.0,
        out_after_input_fall: 1.8,
    };
    let c = 2e-15 * (1.0 + 0.05 * x.0[4]);
    let leak = |i0: f64| Leakage { when: String::new(), current: i0 * (0.5 * x.0[0] - 0.3 * x.0[1]).exp(), vpb: None, devices: vec![] };
    CellResult {
        cell: "inv_4".into(),
        point: *x,
        vdd: 1.8,
        arcs: vec![arc],
        input_power: vec![],
        pin_caps: vec![PinCap { pin: "A".into(), rise: c, fall: 0.95 * c }],
        leakage: vec![Leakage { when: "!A".into(), ..leak(1e-9) }, Leakage { when: "A".into(), ..leak(2e-9) }],
    }
}

fn write_results(out: &Path) {
    std::fs::create_dir_all(out.join("results")).unwrap();
    let nominal = vec![result(&Coded::NOMINAL)];
    let design = irsmith::cells::find("inv_4").unwrap().design;
    let train: Vec<CellResult> = irsmith::doe::design(design).unwrap().iter().map(result).collect();
    std::fs::write(out.join("results/nominal.json"), serde_json::to_string(&nominal).unwrap()).unwrap();
    std::fs::write(out.join("results/train.json"), serde_json::to_string(&train).unwrap()).unwrap();
}

fn read_cell(lib: &Path) -> (String, irsmith::liberty::Cell) {
    let (g, h) = irsmith::liberty::read_library(lib).unwrap();
    let name = g.args.first().cloned().unwrap_or_default();
    (name, irsmith::liberty::read_cell(&g, &h, "inv_4").unwrap())
}

#[test]
fn a_variant_goes_to_its_own_folder_and_records_its_point_and_model() {
    let d = scratch("variant");
    write_results(&d);
    let (code, _, err) = irsmith(&d, &["fit"]);
    assert_eq!(code, 0, "{err}");
    let model = std::fs::read(d.join("model.json")).unwrap();
    // The same inputs give the same bytes (no date in the header).
    let (code, _, err) = irsmith(&d, &["fit"]);
    assert_eq!(code, 0, "{err}");
    assert_eq!(std::fs::read(d.join("model.json")).unwrap(), model, "model.json changed between two fits of the same results");
    let header: serde_json::Value = serde_json::from_slice::<serde_json::Value>(&model).unwrap()["header"].clone();
    let sha = |p: &str| irsmith::predict::model_file::sha256_hex(&std::fs::read(d.join(p)).unwrap());
    assert_eq!(header["cells"], serde_json::json!(["inv_4"]));
    assert_eq!(header["training_points"], serde_json::json!(irsmith::doe::design(irsmith::cells::find("inv_4").unwrap().design).unwrap().len()));
    assert_eq!(header["sample"], serde_json::json!("all"));
    assert_eq!(header["results"][1]["sha256"], serde_json::json!(sha("results/train.json")));
    assert_eq!(header["results"][0]["sha256"], serde_json::json!(sha("results/nominal.json")));
    assert!(header["ngspice"].as_str().unwrap().starts_with("ngspice"), "{header}");
    write_verdicts(&d);

    // The user's example: PMOS +50 mV, NMOS L ratio 1.05.
    let (code, text, err) = irsmith(&d, &["predict", "--dvth-p", "50mV", "--l-n", "1.05"]);
    assert_eq!(code, 0, "{err}");
    assert!(text.contains("point (physical): dVth P +50 mV, dVth N 0 mV, L ratio P 1.00, L ratio N 1.05, W ratio P 1.00, W ratio N 1.00"), "{text}");
    assert!(text.contains("(0.5, 0, -1, 0, 0, 0)"), "{text}");
    assert!(!d.join("lib").exists(), "a variant wrote into the nominal lib/");
    let lib = d.join("lib-variants/vtp50_vtn0_lp1_ln1p05_wp1_wn1/inv_4.lib");
    let written = std::fs::read_to_string(&lib).unwrap_or_else(|e| panic!("{}: {e}\n{text}", lib.display()));
    for s in [
        "point (physical): dVth P +50 mV, dVth N 0 mV, L ratio P 1.00, L ratio N 1.05",
        "point (coded): (0.5, 0, -1, 0, 0, 0)",
        &format!("model.json sha256 {}", irsmith::predict::model_file::sha256_hex(&model)),
        &format!("results/train.json sha256 {}", sha("results/train.json")),
        "TRAIN_SEED 0x1b5e7a11d0e00001",
    ] {
        assert!(written[..written.find("library").unwrap()].contains(s), "the comment block lacks '{s}':\n{}", &written[..800.min(written.len())]);
    }
    let (name, cell) = read_cell(&lib);
    assert!(name.starts_with("irsmith_inv_4_") && name.ends_with("_vtp50_vtn0_lp1_ln1p05_wp1_wn1"), "{name}");
    assert_eq!(cell.name, "inv_4");
    // The values are those of the point the user meant: x4 (L ratio N) at
    // 0 and x3 (L ratio P) at -1, not both L ratios at 1.05.
    let x = Coded([0.5, 0.0, -1.0, 0.0, 0.0, 0.0]);
    let wrong = Coded([0.5, 0.0, 0.0, 0.0, 0.0, 0.0]);
    let t = cell.pin("Y").unwrap().timing[0].clone();
    let (rise, trans) = (t.cell_rise.unwrap(), t.rise_transition.unwrap());
    for i in 0..3 {
        for j in 0..3 {
            let rel = |a: f64, b: f64| ((a - b) / b).abs();
            assert!(rel(rise.values[i][j], delay(&x, i, j)) < 1e-4, "cell_rise ({i},{j}) {} vs {}", rise.values[i][j], delay(&x, i, j));
            assert!(rel(trans.values[i][j], transition(&x, i, j)) < 1e-4, "rise_transition ({i},{j}) {} vs {}", trans.values[i][j], transition(&x, i, j));
            assert!(rel(trans.values[i][j], transition(&wrong, i, j)) > 1e-3);
        }
    }

    // The nominal point still goes to lib/ under the nominal name, and the
    // variant's folder is left as it was.
    let before = std::fs::read(&lib).unwrap();
    let (code, _, err) = irsmith(&d, &["predict"]);
    assert_eq!(code, 0, "{err}");
    let (name, _) = read_cell(&d.join("lib/inv_4.lib"));
    assert!(name.starts_with("irsmith_inv_4_") && !name.contains("vtp"), "{name}");
    assert_eq!(std::fs::read(&lib).unwrap(), before);

    // A model file that must not be used: an error naming the cell and the
    // entry, not a panic, and nothing written.
    let good = String::from_utf8(model.clone()).unwrap();
    let mut v: serde_json::Value = serde_json::from_str(&good).unwrap();
    v["cells"][0]["arcs"][0]["rise_power"]["beta"][2].as_array_mut().unwrap().pop();
    let short_row = v.to_string();
    let mut v: serde_json::Value = serde_json::from_str(&good).unwrap();
    v["cells"][0]["arcs"][0]["d_cell_fall"]["beta"][1][2][1] = serde_json::json!(1e6);
    let big = v.to_string();
    let mut v: serde_json::Value = serde_json::from_str(&good).unwrap();
    v["header"]["cells"] = serde_json::json!(["inv_4", "nand2_1"]);
    let header_cells = v.to_string();
    for (text, words) in [
        (short_row.as_str(), vec!["cell inv_4 arc A rise_power", "row 2"]),
        (big.as_str(), vec!["cell inv_4 arc A cell_fall at index (1, 2)", "1000 times"]),
        (header_cells.as_str(), vec!["header lists cell nand2_1"]),
        ("[]", vec!["without a header"]),
        ("{}", vec!["not a model file"]),
    ] {
        std::fs::write(d.join("model.json"), text).unwrap();
        let (code, _, err) = irsmith(&d, &["predict", "--dvth-p", "-30mV"]);
        assert_eq!(code, 1, "{err}");
        for w in &words {
            assert!(err.contains(w), "'{w}' not in: {err}");
        }
        assert!(!d.join("lib-variants/vtpm30_vtn0_lp1_ln1_wp1_wn1").exists(), "written from a refused model: {err}");
    }
}
