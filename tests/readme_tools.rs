//! README names, in the section that gives the test command: the tools of
//! .ci/run's `for` loops (the ones it installs or requires); git, rsync and
//! patch, which the planted-fault script tests/faults/run.sh calls (it also
//! calls grep, sed and awk, which this test does not look for); the
//! variable that names ngspice, the ngspice release and the kit's folder.
use std::path::Path;

fn read(rel: &str) -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(rel)).unwrap_or_else(|e| panic!("{rel}: {e}"))
}

/// The `## ` section of README.md that holds `make test`.
fn test_section() -> String {
    let readme = read("README.md");
    let sections: Vec<&str> = readme.split("\n## ").collect();
    let s = sections.iter().find(|s| s.contains("make test")).expect("a README section with `make test`");
    s.to_string()
}

/// The words of the `for x in a b c; do` loops of .ci/run: the Debian
/// packages it installs and the tools it requires.
fn ci_tools() -> Vec<String> {
    let ci = read(".ci/run");
    let mut out = Vec::new();
    for l in ci.lines() {
        let l = l.trim();
        if let Some(rest) = l.strip_prefix("for ").and_then(|r| r.split_once(" in ")).map(|(_, r)| r) {
            let list = rest.split(';').next().unwrap();
            out.extend(list.split_whitespace().map(str::to_string));
        }
    }
    out
}

#[test]
fn readme_names_every_tool_make_test_needs() {
    let section = test_section();
    let mut tools = ci_tools();
    assert!(tools.len() >= 8, "the tool loops of .ci/run were not found: {tools:?}");
    // Three tools tests/faults/run.sh calls beyond the build (its grep, sed
    // and awk are not looked for).
    let faults = read("tests/faults/run.sh");
    for (call, tool) in [("git ls-files", "git"), ("rsync ", "rsync"), ("patch -s", "patch")] {
        assert!(faults.contains(call), "tests/faults/run.sh no longer calls `{call}`: update this test");
        tools.push(tool.to_string());
    }
    for t in &tools {
        assert!(section.contains(&format!("`{t}`")), "README's test section does not name `{t}`");
    }
    assert!(section.contains("IRSMITH_NGSPICE"), "README's test section does not name IRSMITH_NGSPICE");
    assert!(section.contains("ngspice release 45") || section.contains("ngspice 45"), "README's test section does not say which ngspice");
    assert!(section.contains("$PDK_ROOT"), "README's test section does not name the kit's folder");
}
