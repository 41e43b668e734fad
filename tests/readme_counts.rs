//! The training runs the README and `irsmith --help` state against what the
//! cell descriptions and the designs give: the table "Training runs per
//! cell" row by row, and the range "N to M" of the first paragraph and of
//! the help text, the least and the greatest design over the cells. A cell
//! or design that changes without its figures fails here.
use irsmith::cells;
use irsmith::doe::design_points;

fn readme() -> String {
    std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/README.md")).expect("README.md")
}

/// Each committed cell's design and its training runs (the nominal run
/// not counted).
fn counts() -> Vec<(String, String, usize)> {
    cells::all().iter().map(|c| (c.name.to_string(), c.design.to_string(), design_points(c.design).unwrap_or_else(|e| panic!("{}: {e}", c.name)).len())).collect()
}

/// The least and the greatest count, whatever the order of the cells.
fn range(counts: &[(String, String, usize)]) -> (usize, usize) {
    let lo = counts.iter().map(|c| c.2).min().expect("at least one cell");
    let hi = counts.iter().map(|c| c.2).max().expect("at least one cell");
    (lo, hi)
}

/// The rows of the table under "### Training runs per cell": cell, design,
/// training runs, runs per fit.
fn table_rows(text: &str) -> Vec<(String, String, usize, usize)> {
    let start = text.find("### Training runs per cell").expect("README has no section \"Training runs per cell\"");
    let mut rows = Vec::new();
    for line in text[start..].lines().skip(1) {
        if line.starts_with('#') {
            break;
        }
        let l = line.trim();
        if !l.starts_with('|') || l.starts_with("| cell ") || l.starts_with("|---") {
            continue;
        }
        let f: Vec<&str> = l.trim_matches('|').split('|').map(str::trim).collect();
        assert_eq!(f.len(), 4, "README row {l:?}: not four columns");
        let n = |s: &str| s.parse::<usize>().unwrap_or_else(|e| panic!("README row {l:?}: {s:?} {e}"));
        rows.push((f[0].to_string(), f[1].to_string(), n(f[2]), n(f[3])));
    }
    rows
}

/// "N to M training runs" in a text: the first such pair.
fn stated_range(text: &str, after: &str) -> Option<(usize, usize)> {
    let words: Vec<&str> = text.split_whitespace().collect();
    (0..words.len().saturating_sub(3)).find_map(|k| {
        let num = |w: &str| w.trim_matches(|c: char| !c.is_ascii_digit()).parse::<usize>().ok();
        let (a, b) = (num(words[k])?, num(words[k + 2])?);
        (words[k + 1] == "to" && words[k + 3].starts_with(after)).then_some((a, b))
    })
}

#[test]
fn readme_table_is_every_cells_design_and_runs() {
    let text = readme();
    let rows = table_rows(&text);
    let want = counts();
    assert_eq!(rows.len(), want.len(), "the table has {} rows, the cell set {} cells", rows.len(), want.len());
    for (cell, design, n) in &want {
        let r = rows.iter().find(|r| &r.0 == cell).unwrap_or_else(|| panic!("README's table has no row of {cell}"));
        assert_eq!((&r.1, r.2, r.3), (design, *n, n + 1), "README's row of {cell}");
    }
}

#[test]
fn readme_and_help_state_the_range_of_the_designs() {
    let (lo, hi) = range(&counts());
    let text = readme();
    let first = text.split("\n## ").next().unwrap();
    assert_eq!(stated_range(first, "training"), Some((lo, hi)), "README's first paragraph: the range of training runs");
    let o = std::process::Command::new(env!("CARGO_BIN_EXE_irsmith")).arg("--help").output().unwrap();
    let help = String::from_utf8_lossy(&o.stdout).replace('\n', " ");
    assert_eq!(stated_range(&help, "runs"), Some((lo, hi)), "irsmith --help: the range of training runs: {help}");
    for t in [first.to_string(), help] {
        assert!(!t.contains("from a few ngspice runs") && !t.contains("from a few dozen runs"), "a claim of a few runs stands: {t}");
    }
}

/// The range reads the least and the greatest count whatever the cells'
/// order; a table row one off fails.
#[test]
fn the_range_and_the_rows_are_read_both_ways() {
    let c = |n: usize| (String::new(), String::new(), n);
    assert_eq!(range(&[c(209), c(112), c(145)]), (112, 209));
    assert_eq!(range(&[c(112), c(209), c(145)]), (112, 209));
    assert_eq!(stated_range("take 112 to 209 training runs each", "training"), Some((112, 209)));
    assert_eq!(stated_range("take 209 to 112 training runs", "training"), Some((209, 112)));
    assert_eq!(stated_range("(112 to 209 runs a cell", "runs"), Some((112, 209)));
    assert_eq!(stated_range("from a few dozen runs", "training"), None);
    let t = "### Training runs per cell\n\n| cell | training design | training runs | runs per fit |\n|---|---|---|---|\n| inv_4 | Z | 1 | 2 |\n\n## Next\n| x | y | 3 | 4 |\n";
    assert_eq!(table_rows(t), vec![("inv_4".to_string(), "Z".to_string(), 1, 2)]);
}
