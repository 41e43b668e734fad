//! The planted-fault matcher (tests/faults/match.sh, sourced by
//! tests/faults/run.sh) on its own cases (tests/faults/match_test.sh):
//! a value just past its limit on the expected arc and table is caught,
//! one at or within it is not, a line of the same pin but another table
//! is not, and a cut, garbled or empty report is not.
use std::process::Command;

#[test]
fn fault_matcher_catches_only_a_value_past_its_limit_on_the_expected_line() {
    let root = env!("CARGO_MANIFEST_DIR");
    let script = format!("{root}/tests/faults/match_test.sh");
    let out = Command::new("bash").arg(&script).output().unwrap_or_else(|e| panic!("cannot run bash {script}: {e}"));
    let stdout = String::from_utf8_lossy(&out.stdout);
    let stderr = String::from_utf8_lossy(&out.stderr);
    assert!(out.status.success(), "bash {script} exited {:?}\n{stdout}\n{stderr}", out.status.code());
    // The script ran its cases: a count line, no failed case.
    assert!(stdout.contains("match_test: ") && !stdout.contains("FAIL "), "{stdout}\n{stderr}");
}

/// run.sh judges every row with that same matcher (it sources match.sh and
/// calls fault_caught), and every row's text is the start of a MISS line.
#[test]
fn run_sh_uses_the_matcher_on_miss_lines() {
    let root = env!("CARGO_MANIFEST_DIR");
    let run = std::fs::read_to_string(format!("{root}/tests/faults/run.sh")).expect("tests/faults/run.sh");
    assert!(run.contains(". \"$ROOT/tests/faults/match.sh\""), "run.sh does not source match.sh");
    assert!(run.contains("fault_caught \"$WORK/$name.gate\" \"$expect\""), "run.sh does not judge a row with fault_caught");
    let rows: Vec<&str> = run.lines().map(str::trim).filter(|l| l.starts_with('"') && l.contains(".patch|")).collect();
    assert!(rows.len() >= 10, "{rows:?}");
    for r in rows {
        let fields: Vec<&str> = r.trim_matches('"').split('|').collect();
        assert_eq!(fields.len(), 5, "{r}");
        assert!(fields[3].starts_with("MISS ") || fields[3].starts_with("miss: "), "{r}");
        assert!(fields[2] != "netlists", "a size comparison is no catch: {r}");
    }
}
