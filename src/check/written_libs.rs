//! The Liberty a run has written for its user, found when a gate runs, so
//! that the liberty and synth gates read what is there and not a list of
//! names: every .lib under <out>/lib and under <out>/lib-variants (each
//! folder `predict` wrote, at any point, with the `merge` output beside its
//! per-cell files), by folder. A merged library is told by the note `merge`
//! writes at its top (flow::merged_library_name), not by its file name. The
//! other .lib files under <out> (the per-point copies that `validate` and
//! the accuracy gates, one per verdict set, write and read back with the
//! project's own reader) are counted so that the report can name them as
//! not read; their folders are named from the functions that write them
//! (validate::copies_dir, accuracy::copies_dir over VERDICT_SETS), not from
//! a list of names here.
use crate::flow::{self, Paths};
use crate::validate::verdicts::VERDICT_SETS;
use std::path::{Path, PathBuf};

/// One written Liberty file and, if `merge` wrote it, its library name.
#[derive(Clone, Debug, PartialEq)]
pub struct WrittenLib {
    pub path: PathBuf,
    pub merged: Option<String>,
}

/// A folder of written Liberty: every .lib directly in it, by name.
#[derive(Clone, Debug, PartialEq)]
pub struct LibFolder {
    pub dir: PathBuf,
    /// "nominal folder <dir>" or "variant folder <name> (<dir>)", for the
    /// report's lines.
    pub what: String,
    pub files: Vec<WrittenLib>,
}

impl LibFolder {
    pub fn merged(&self) -> impl Iterator<Item = &WrittenLib> {
        self.files.iter().filter(|f| f.merged.is_some())
    }
    /// The report's miss for a folder with Liberty but no merged library:
    /// its per-cell files are read, but the library a tool is given (what
    /// `make` writes for every folder, and what Yosys maps) is not there.
    pub fn missing_merged(&self) -> Option<String> {
        if self.merged().next().is_some() {
            return None;
        }
        Some(format!(
            "{}: {} Liberty file(s) and no merged library among them (none opens with `irsmith merge`'s note): no library of this folder can be given to a tool or mapped; `irsmith merge -o <file> --name <library> {}/*.lib` writes it",
            self.what,
            self.files.len(),
            self.dir.display()
        ))
    }
}

/// What the gates read and what they name as not read.
#[derive(Clone, Debug, PartialEq)]
pub struct Written {
    /// <out>/lib first (never empty), then each folder under
    /// <out>/lib-variants that holds a .lib, in path order.
    pub folders: Vec<LibFolder>,
    /// Folders under <out>/lib-variants with no .lib in them.
    pub empty: Vec<PathBuf>,
    /// <out>/lib-variants is not there: no variant was written.
    pub no_variants: bool,
}

impl Written {
    pub fn files(&self) -> usize {
        self.folders.iter().map(|f| f.files.len()).sum()
    }
}

/// Every folder at or under `dir` (itself first, then by path) with the
/// .lib files directly in it, by name.
fn walk(dir: &Path) -> Result<Vec<(PathBuf, Vec<PathBuf>)>, String> {
    let mut libs = Vec::new();
    let mut subs = Vec::new();
    for e in std::fs::read_dir(dir).map_err(|e| format!("cannot read {}: {e}", dir.display()))? {
        let p = e.map_err(|e| format!("cannot read {}: {e}", dir.display()))?.path();
        if p.is_dir() {
            subs.push(p);
        } else if p.extension().is_some_and(|x| x == "lib") {
            libs.push(p);
        }
    }
    libs.sort();
    subs.sort();
    let mut out = vec![(dir.to_path_buf(), libs)];
    for s in subs {
        out.extend(walk(&s)?);
    }
    Ok(out)
}

/// Each file with its merged library name if `merge` wrote it.
pub fn classify_files(files: Vec<PathBuf>) -> Result<Vec<WrittenLib>, String> {
    files
        .into_iter()
        .map(|path| {
            let text = std::fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
            Ok(WrittenLib { merged: flow::merged_library_name(&text), path })
        })
        .collect()
}

/// The written Liberty under <out>/lib and <out>/lib-variants as it is now.
/// A missing <out>/lib, or one with no .lib, is an error: the gates that
/// read it cannot run. A missing <out>/lib-variants is not (no variant was
/// written); its empty folders are named.
pub fn written_libraries(paths: &Paths) -> Result<Written, String> {
    let lib = paths.lib_dir();
    if !lib.is_dir() {
        return Err(format!("no folder {} (run `make` first)", lib.display()));
    }
    let mut folders = Vec::new();
    for (dir, files) in walk(&lib)? {
        if files.is_empty() {
            continue;
        }
        let what = if dir == lib { format!("nominal folder {}", dir.display()) } else { format!("folder {}", dir.display()) };
        folders.push(LibFolder { dir, what, files: classify_files(files)? });
    }
    if folders.is_empty() {
        return Err(format!("no Liberty file in {} (run `make` first)", lib.display()));
    }
    let variants = paths.out.join("lib-variants");
    let (mut empty, no_variants) = (Vec::new(), !variants.exists());
    if !no_variants {
        for (dir, files) in walk(&variants)? {
            if files.is_empty() {
                if dir != variants {
                    empty.push(dir);
                }
                continue;
            }
            let name = dir.strip_prefix(&variants).map(|r| r.display().to_string()).unwrap_or_default();
            let what = if name.is_empty() { format!("variant folder {}", dir.display()) } else { format!("variant folder {name} ({})", dir.display()) };
            folders.push(LibFolder { dir, what, files: classify_files(files)? });
        }
    }
    Ok(Written { folders, empty, no_variants })
}

/// The .lib files under <out> outside <out>/lib, <out>/lib-variants and
/// the folders in `read` (the gate's own variant): their count per folder
/// two levels under <out> (check/validate, check/holdout, ...), by path.
pub fn unread_libraries(paths: &Paths, read: &[PathBuf]) -> Result<Vec<(PathBuf, usize)>, String> {
    let skip = |d: &Path| d.starts_with(paths.lib_dir()) || d.starts_with(paths.out.join("lib-variants")) || read.iter().any(|r| d.starts_with(r));
    let mut counts: Vec<(PathBuf, usize)> = Vec::new();
    if !paths.out.is_dir() {
        return Ok(counts);
    }
    for (dir, files) in walk(&paths.out)? {
        if files.is_empty() || skip(&dir) {
            continue;
        }
        let rel = dir.strip_prefix(&paths.out).unwrap_or(&dir);
        let top: PathBuf = paths.out.join(rel.components().take(2).collect::<PathBuf>());
        match counts.iter_mut().find(|(d, _)| *d == top) {
            Some((_, n)) => *n += files.len(),
            None => counts.push((top, files.len())),
        }
    }
    counts.sort();
    Ok(counts)
}

/// Why the .lib files of a folder that unread_libraries counts are not
/// given to OpenSTA: what writes them there and what reads them back. The
/// per-point folders of `validate` and of the accuracy gates are those
/// their writers name (validate::copies_dir, and accuracy::copies_dir for
/// each verdict set, whose gate is named like it), so a set added to
/// VERDICT_SETS is named here with no change.
pub fn why_not_read(paths: &Paths, folder: &Path) -> String {
    const COPIES: &str = "read back with the project's reader to compare with the direct runs (library irsmith_<cell>, no area; the same writer as the files read above): not written for a user";
    if folder == crate::validate::copies_dir(paths) {
        return format!("the per-point copies that `validate` writes at each point of the sets it judges ({}) and {COPIES}", VERDICT_SETS.join(", "));
    }
    if let Some(set) = VERDICT_SETS.iter().find(|s| folder == super::accuracy::copies_dir(paths, s)) {
        let at = |g: &str| super::gates::GATES.iter().position(|x| *x == g);
        let later = match (at(set), at("liberty")) {
            (Some(a), Some(l)) if a > l => "; that gate runs after this one, so these may be from an earlier run",
            _ => "",
        };
        return format!("the per-point copies that the {set} gate writes at each point it judges and {COPIES}{later}");
    }
    let rel = folder.strip_prefix(&paths.out).unwrap_or(folder);
    match rel.to_str() {
        Some("check/kit") | Some("check/coverage") => "the Liberty of the hvt copies of the project's netlists at the nominal point, which the kit gate and `coverage` write and read back with the project's reader to compare with the kit's tables (library irsmith_hvt_<cell>, no area): a study of the kit's convention, not a library of the project's".to_string(),
        _ => "no step of irsmith that this gate knows of writes Liberty there".to_string(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn merged_text(name: &str) -> String {
        format!("/*\n * irsmith 0.1 merge of 2 per-cell files (a.lib, b.lib) into library {name}; their notes follow\n */\nlibrary ({name}) {{\n}}\n")
    }
    const PER_CELL: &str = "/*\n * irsmith 0.1: predicted Liberty of cell a\n */\nlibrary (irsmith_a) {\n}\n";

    fn case(tag: &str) -> (PathBuf, Paths) {
        let d = std::env::temp_dir().join(format!("irsmith-written-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        let paths = Paths::new(Path::new(env!("CARGO_MANIFEST_DIR")), &d.join("out"), &d.join("cache"));
        (d, paths)
    }

    fn put(p: &Path, text: &str) {
        flow::write_atomic(p, text).unwrap();
    }

    /// Every folder under lib/ and lib-variants/ with its files, merged or
    /// not by the note (a merged library under any file name, a per-cell
    /// file named like a merged one is not one); a folder with no merged
    /// library is a miss naming it; empty folders named; files that are
    /// not .lib left alone; the .lib files elsewhere under <out> counted
    /// per folder, the gate's own folder left out of the count.
    #[test]
    fn every_written_folder_is_found_and_merged_files_told_by_their_note() {
        let (d, paths) = case("walk");
        let out = paths.out.clone();
        put(&out.join("lib/a.lib"), PER_CELL);
        put(&out.join("lib/b.lib"), PER_CELL);
        put(&out.join("lib/whatever_name.lib"), &merged_text("nominal"));
        put(&out.join("lib/notes.txt"), "not Liberty");
        put(&out.join("lib-variants/v1/a.lib"), PER_CELL);
        put(&out.join("lib-variants/v1/v1_merged.lib"), &merged_text("lib_v1"));
        put(&out.join("lib-variants/v2/a.lib"), PER_CELL);
        put(&out.join("lib-variants/v2/irsmith_tt_025C_1v80_v2.lib"), PER_CELL);
        std::fs::create_dir_all(out.join("lib-variants/v3")).unwrap();
        put(&out.join("check/holdout/a-00/a.lib"), PER_CELL);
        put(&out.join("check/holdout/a-01/nothing-left-out/a.lib"), PER_CELL);
        put(&out.join("check/validate/holdout/a-00/a.lib"), PER_CELL);
        put(&out.join("check/variant/lib/a.lib"), PER_CELL);
        let w = written_libraries(&paths).unwrap();
        assert_eq!(w.folders.iter().map(|f| f.dir.clone()).collect::<Vec<_>>(), vec![out.join("lib"), out.join("lib-variants/v1"), out.join("lib-variants/v2")]);
        assert_eq!(w.files(), 7);
        assert_eq!(w.empty, vec![out.join("lib-variants/v3")]);
        assert!(!w.no_variants);
        let merged: Vec<(PathBuf, String)> = w.folders.iter().flat_map(|f| f.merged().map(|m| (m.path.clone(), m.merged.clone().unwrap()))).collect();
        assert_eq!(merged, vec![(out.join("lib/whatever_name.lib"), "nominal".to_string()), (out.join("lib-variants/v1/v1_merged.lib"), "lib_v1".to_string())]);
        assert_eq!(w.folders.iter().map(|f| f.missing_merged().is_some()).collect::<Vec<_>>(), vec![false, false, true]);
        let miss = w.folders[2].missing_merged().unwrap();
        assert!(miss.starts_with("variant folder v2 (") && miss.contains("2 Liberty file(s) and no merged library"), "{miss}");
        put(&out.join("check/kit/hvt/a.lib"), PER_CELL);
        put(&out.join("elsewhere/a.lib"), PER_CELL);
        let unread = unread_libraries(&paths, &[out.join("check/variant")]).unwrap();
        assert_eq!(unread, vec![(out.join("check/holdout"), 2), (out.join("check/kit"), 1), (out.join("check/validate"), 1), (out.join("elsewhere"), 1)]);
        let why: Vec<String> = unread.iter().map(|(d, _)| why_not_read(&paths, d)).collect();
        assert!(why[0].contains("the holdout gate writes") && why[1].contains("hvt copies") && why[2].contains("`validate` writes"), "{why:?}");
        assert!(why[3].starts_with("no step of irsmith"), "{why:?}");
        let unread = unread_libraries(&paths, &[]).unwrap();
        assert_eq!(unread.iter().find(|(d, _)| *d == out.join("check/variant")).map(|x| x.1), Some(1));
        let _ = std::fs::remove_dir_all(&d);
    }

    /// Each verdict set's accuracy gate writes its copies where the liberty
    /// gate names them as that gate's, the set a gate of GATES (so the gate
    /// named exists); validate's copies name every verdict set; a folder no
    /// step writes to is still reported as unknown.
    #[test]
    fn every_verdict_sets_copies_are_named_as_its_gates() {
        let (d, paths) = case("sets");
        let out = paths.out.clone();
        for (k, set) in VERDICT_SETS.iter().enumerate() {
            assert!(super::super::gates::GATES.contains(set), "verdict set {set} has no gate of its name");
            assert!(super::super::accuracy::accuracy_title(set).is_some(), "verdict set {set} has no accuracy gate title");
            let dir = super::super::accuracy::copies_dir(&paths, set);
            for n in 0..=k {
                put(&dir.join(format!("a-{n:02}/a.lib")), PER_CELL);
            }
            put(&crate::validate::copies_dir(&paths).join(set).join("a-00/a.lib"), PER_CELL);
        }
        put(&out.join("check/unknown/a-00/a.lib"), PER_CELL);
        let unread = unread_libraries(&paths, &[]).unwrap();
        for (k, set) in VERDICT_SETS.iter().enumerate() {
            let dir = super::super::accuracy::copies_dir(&paths, set);
            assert_eq!(unread.iter().find(|(x, _)| *x == dir).map(|x| x.1), Some(k + 1), "{set}: {unread:?}");
            let why = why_not_read(&paths, &dir);
            assert!(why.starts_with(&format!("the per-point copies that the {set} gate writes at each point it judges")), "{set}: {why}");
            assert!(why.contains("that gate runs after this one"), "{set}: {why}");
        }
        let v = crate::validate::copies_dir(&paths);
        assert_eq!(unread.iter().find(|(x, _)| *x == v).map(|x| x.1), Some(VERDICT_SETS.len()), "{unread:?}");
        let why = why_not_read(&paths, &v);
        assert!(why.starts_with(&format!("the per-point copies that `validate` writes at each point of the sets it judges ({})", VERDICT_SETS.join(", "))), "{why}");
        let u = out.join("check/unknown");
        assert_eq!(unread.iter().find(|(x, _)| *x == u).map(|x| x.1), Some(1), "{unread:?}");
        assert_eq!(why_not_read(&paths, &u), "no step of irsmith that this gate knows of writes Liberty there");
        assert_eq!(unread.len(), VERDICT_SETS.len() + 2, "{unread:?}");
        // The README's row of the liberty gate names each of these folders.
        let readme = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("README.md")).unwrap();
        let row = readme.lines().find(|l| l.starts_with("| liberty |")).expect("README's row of the liberty gate");
        for set in VERDICT_SETS {
            assert!(row.contains(&format!("out/check/{set},")) || row.contains(&format!("out/check/{set};")), "README's liberty row does not name out/check/{set}");
        }
        assert!(row.contains("(out/check/validate)"), "README's liberty row does not name out/check/validate");
        let _ = std::fs::remove_dir_all(&d);
    }

    /// No lib/, or a lib/ with no .lib in it, is an error; no
    /// lib-variants/ is not (no variant was written), and says so.
    #[test]
    fn a_missing_or_empty_lib_folder_is_an_error() {
        let (d, paths) = case("nolib");
        let e = written_libraries(&paths).unwrap_err();
        assert!(e.contains("no folder") && e.contains("lib"), "{e}");
        std::fs::create_dir_all(paths.lib_dir()).unwrap();
        put(&paths.lib_dir().join("readme.txt"), "x");
        let e = written_libraries(&paths).unwrap_err();
        assert!(e.contains("no Liberty file in"), "{e}");
        put(&paths.lib_dir().join("a.lib"), PER_CELL);
        let w = written_libraries(&paths).unwrap();
        assert!(w.no_variants && w.empty.is_empty() && w.files() == 1);
        assert!(w.folders[0].missing_merged().unwrap().starts_with("nominal folder "));
        let _ = std::fs::remove_dir_all(&d);
    }
}
