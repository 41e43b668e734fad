//! No committed file names a folder of the machine that wrote it: the
//! project's own folder, a temporary folder, the kit's install folder or a
//! home folder. A report says the command and $PDK_ROOT instead, and code
//! takes its temporary folders from std::env::temp_dir().
//!
//! Every file `git ls-files` lists is read; CI's own script (.ci/) is left
//! out, as its defaults for the tool chain and the kit are where a machine's
//! folders belong. A file that cannot be read fails the test, and so does a
//! missing git: a check that cannot run is not a pass.
mod common;
use common::committed_files;
use std::path::Path;
use std::process::Command;

/// The folders a machine path starts with. Each is built from two pieces
/// so that this file does not hold the paths it looks for.
fn machine_roots() -> Vec<String> {
    ["work/", "opt/pdk", "root/", "tmp/", "home/"].iter().map(|r| format!("{}{r}", '/')).collect()
}

/// Where a machine path starts: at the beginning of a line or after a
/// character that cannot end a folder name (space, quote, bracket, `=`,
/// `:`, ...); a folder under `out` or under `$HOME` is relative, not
/// the machine's.
fn starts_a_path(text: &str, at: usize) -> bool {
    match text[..at].chars().next_back() {
        None => true,
        Some(c) => !(c.is_alphanumeric() || matches!(c, '_' | '.' | '-' | '~' | '$' | '}' | '/')),
    }
}

/// The machine paths in `text`: (line number, the line).
fn machine_paths(text: &str) -> Vec<(usize, String)> {
    let roots = machine_roots();
    let mut hits = Vec::new();
    for (n, line) in text.lines().enumerate() {
        let found = roots.iter().any(|r| {
            line.match_indices(r.as_str()).any(|(at, _)| {
                // A temporary folder is a path only when a name follows.
                let named = !r.ends_with("tmp/") || line[at + r.len()..].starts_with(|c: char| c.is_ascii_alphanumeric());
                named && starts_a_path(line, at)
            })
        });
        if found {
            hits.push((n + 1, line.trim().to_string()));
        }
    }
    hits
}

/// Every machine path in the committed files but CI's script, as
/// `file:line: text`. A file that is not UTF-8 text is read lossily, so a
/// path in it is still found.
fn committed_machine_paths(root: &Path) -> Result<Vec<String>, String> {
    let mut hits = Vec::new();
    for f in committed_files(root)? {
        if f.starts_with(".ci/") {
            continue;
        }
        let bytes = std::fs::read(root.join(&f)).map_err(|e| format!("cannot read the committed file {f}: {e}"))?;
        let text = String::from_utf8_lossy(&bytes);
        for (n, l) in machine_paths(&text) {
            hits.push(format!("{f}:{n}: {l}"));
        }
    }
    Ok(hits)
}

#[test]
fn no_committed_file_names_a_folder_of_the_machine() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let hits = committed_machine_paths(root).unwrap();
    assert!(hits.is_empty(), "committed files name a folder of this machine (say the command and $PDK_ROOT instead):\n{}", hits.join("\n"));
}

#[test]
fn each_kind_of_machine_path_is_found_and_relative_ones_are_not() {
    let s = '/';
    for planted in [
        format!("run in {s}work{s}main on 2026-12-18"),
        format!("sky130A under {s}opt{s}pdk), the same seeds"),
        format!("cache ({s}tmp{s}st{s}cache)"),
        format!("WORK=\"$(mktemp -d {s}tmp{s}irsmith-faults.XXXXXX)\""),
        format!("let d = PathBuf::from(\"{s}tmp{s}ys.1\");"),
        format!("CARGO_HOME={s}root{s}.cargo"),
        format!("`{s}home{s}x{s}kit`"),
    ] {
        assert_eq!(machine_paths(&format!("a first line\n{planted}\n")).len(), 1, "not found: {planted}");
    }
    for relative in [
        format!("out{s}tmp{s}x"),
        format!("$HOME{s}work{s}x"),
        format!("${{PDK_ROOT}}{s}sky130A"),
        "$PDK_ROOT/sky130A, std::env::temp_dir(), `mktemp -d`".to_string(),
        format!("{s}tmp{s} alone"),
        format!("the {s}tmp folder"),
    ] {
        assert!(machine_paths(&relative).is_empty(), "taken for a machine path: {relative}");
    }
}

#[test]
fn a_path_planted_in_a_copy_of_a_committed_file_is_found() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let text = std::fs::read_to_string(root.join("reports").join("irsmith.md")).unwrap();
    assert!(machine_paths(&text).is_empty());
    let planted = text.replacen("$PDK_ROOT", &format!("{}opt{}pdk", '/', '/'), 1);
    assert_ne!(planted, text, "the report names $PDK_ROOT");
    assert_eq!(machine_paths(&planted).len(), 1);
}

#[test]
fn a_folder_that_is_not_a_repository_fails() {
    let d = std::env::temp_dir().join(format!("irsmith-nogit-{}", std::process::id()));
    std::fs::create_dir_all(&d).unwrap();
    // Only where the temporary folder is outside every repository (git
    // rev-parse fails there) is the case what it says.
    let outside = Command::new("git").args(["rev-parse", "--git-dir"]).current_dir(&d).output().is_ok_and(|o| !o.status.success());
    if outside {
        assert!(committed_files(&d).is_err());
    }
    std::fs::remove_dir_all(&d).ok();
}
