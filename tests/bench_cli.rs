//! `irsmith bench` from the command line: a nominal run of one cell writes
//! its table; a failed deck fails the bench naming the cell and the deck
//! (no table, no figure) and leaves no temporary folder behind; an unknown
//! cell and a missing model fail before anything runs.
use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("irsmith-bench-cli-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(d.join("tmp")).unwrap();
    d
}

/// irsmith bench with `args`, its temporary folders under d/tmp.
fn bench(d: &Path, args: &[&str], env: &[(&str, &str)]) -> (bool, String, String) {
    let mut c = Command::new(env!("CARGO_BIN_EXE_irsmith"));
    c.args(["--root", env!("CARGO_MANIFEST_DIR"), "--out", d.join("out").to_str().unwrap(), "--cache", d.join("cache").to_str().unwrap(), "bench"]);
    c.args(args);
    c.env("TMPDIR", d.join("tmp"));
    for (k, v) in env {
        c.env(k, v);
    }
    let o = c.output().expect("run irsmith");
    (o.status.success(), String::from_utf8_lossy(&o.stdout).to_string(), String::from_utf8_lossy(&o.stderr).to_string())
}

fn left_in_tmp(d: &Path) -> Vec<String> {
    std::fs::read_dir(d.join("tmp")).unwrap().flatten().map(|e| e.file_name().to_string_lossy().to_string()).collect()
}

/// The nominal bench of inv_4 runs its deck and writes the table with the
/// run's date, ngspice, jobs and nproc, and a CPU figure above zero.
#[test]
fn nominal_bench_of_one_cell_writes_its_table() {
    let d = scratch("ok");
    let (ok, out, err) = bench(&d, &["--sets", "nominal", "--cells", "inv_4", "-j", "1"], &[]);
    assert!(ok, "{err}");
    let t = std::fs::read_to_string(d.join("out/reports/bench.txt")).unwrap();
    assert_eq!(t, out, "stdout is the table");
    for l in ["date: ", "ngspice: ngspice-45", "jobs: 1 ngspice workers; host nproc: ", "sets: nominal\n"] {
        assert!(t.contains(l), "{l} missing:\n{t}");
    }
    let row = t.lines().find(|l| l.starts_with("inv_4 ")).expect("an inv_4 row");
    let f: Vec<&str> = row.split_whitespace().collect();
    // cell, part (two words), set, points, ran, cached, CPU-s, wall-s
    assert_eq!(&f[..7], &["inv_4", "cell", "decks", "nominal", "1", "1", "0"], "{row}");
    assert!(f[7].parse::<f64>().unwrap() > 0.0, "{row}");
    assert!(left_in_tmp(&d).is_empty(), "temporary folders left: {:?}", left_in_tmp(&d));
    assert!(!d.join("cache").exists(), "the bench does not use --cache");
    let _ = std::fs::remove_dir_all(&d);
}

/// A stub ngspice (written here) that runs the real one for every deck but
/// nand2_1's, which it fails: the bench of inv_4 and nand2_1 fails naming
/// nand2_1 and its deck, writes no table, and removes its folders.
#[test]
fn a_failed_deck_fails_the_bench_naming_it() {
    use std::os::unix::fs::PermissionsExt;
    let d = scratch("fail");
    let real = std::env::var("IRSMITH_NGSPICE").unwrap_or_else(|_| "ngspice".into());
    let stub = d.join("ngspice");
    std::fs::write(
        &stub,
        format!("#!/bin/sh\n# A test stub: fails the deck of cell nand2_1, runs the real ngspice otherwise.\nif [ \"$1\" != \"-v\" ] && grep -q '^\\* irsmith cell deck: nand2_1$' deck.sp; then echo 'Error on line 1: planted failure of the nand2_1 deck' >&2; exit 1; fi\nexec {real} \"$@\"\n"),
    )
    .unwrap();
    std::fs::set_permissions(&stub, std::fs::Permissions::from_mode(0o755)).unwrap();
    let (ok, out, err) = bench(&d, &["--sets", "nominal", "--cells", "inv_4,nand2_1", "-j", "1"], &[("IRSMITH_NGSPICE", stub.to_str().unwrap())]);
    assert!(!ok, "{out}");
    assert!(err.contains("bench of cell nand2_1 at set nominal failed, no figure") && err.contains("planted failure of the nand2_1 deck") && err.contains("deck.sp"), "{err}");
    assert!(!out.contains("CPU-s"), "a table was printed: {out}");
    assert!(!d.join("out/reports/bench.txt").exists(), "a table was written");
    assert!(left_in_tmp(&d).is_empty(), "temporary folders left: {:?}", left_in_tmp(&d));
    let _ = std::fs::remove_dir_all(&d);
}

#[test]
fn an_unknown_cell_or_a_missing_model_fails_before_anything_runs() {
    let d = scratch("names");
    let (ok, _, err) = bench(&d, &["--sets", "nominal", "--cells", "inv_4,nokit_cell"], &[]);
    assert!(!ok && err.contains("unknown cell 'nokit_cell'"), "{err}");
    let (ok, _, err) = bench(&d, &["--corners", "--cells", "nokit_cell"], &[]);
    assert!(!ok && err.contains("unknown cell 'nokit_cell'"), "{err}");
    let (ok, _, err) = bench(&d, &["--sets", "nominal,nokit_set", "--cells", "inv_4"], &[]);
    assert!(!ok && err.contains("unknown bench set 'nokit_set'"), "{err}");
    // predict (a default set) needs this --out's model: named, before any deck.
    let (ok, _, err) = bench(&d, &["--cells", "inv_4"], &[]);
    assert!(!ok && err.contains("model.json") && err.contains("--sets nominal,fit"), "{err}");
    assert!(!d.join("out").exists(), "nothing was written");
    assert!(left_in_tmp(&d).is_empty());
    let _ = std::fs::remove_dir_all(&d);
}
