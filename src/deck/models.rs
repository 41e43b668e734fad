//! The device models a deck loads.
//!
//! The kit's combined/sky130.lib.spice loads every device of the process
//! (about 6 s per ngspice run); our cells instantiate two. `Models::subset`
//! builds, at run time from the kit's files read in place, a model text that
//! holds only what the cells instantiate: the corner section's `.param`
//! switches, every included file that holds parameters only (the corner's
//! parameters_fet, parameters_res, parameters_cap and models_global, which
//! also sets `.option scale=1.0u`), and the `.subckt` blocks of the devices
//! the netlists name, taken from the section's subcircuit files. A device
//! that no such file defines is an error that names it.
//!
//! The text is staged into each run folder as `models.spice` (so it is
//! written under the output folder and never committed) and the deck
//! includes it by that name; the deck carries the text's SHA-256 in a
//! comment and the job carries the text, so the cache key covers the models
//! (src/sim/cache.rs). `Models::full_library` is the kit's `.lib` itself,
//! for the tests that compare the two; its digest covers the text of every
//! file the section includes.
use super::Kit;
use sha2::{Digest, Sha256};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};
use std::sync::Arc;

/// The name the models are staged under in a run folder.
pub const STAGED_NAME: &str = "models.spice";

#[derive(Clone, Debug, PartialEq)]
pub struct Models {
    /// The text staged as `models.spice`.
    pub text: Arc<str>,
    /// SHA-256 (hex) over the model text: the subset's content, or the
    /// content of every file the full library's section includes.
    pub digest: String,
    /// What the models are, for the deck's comment.
    pub note: String,
}

fn read(p: &Path) -> Result<String, String> {
    std::fs::read_to_string(p).map_err(|e| format!("cannot read model file {}: {e}", p.display()))
}

/// The statements of one `.lib <section>` ... `.endl` of a library text,
/// with `+` continuation lines joined; comments dropped.
fn section_lines(text: &str, section: &str, label: &str) -> Result<Vec<String>, String> {
    let mut out = Vec::new();
    let mut inside = false;
    let mut found = false;
    for raw in text.lines() {
        let t = raw.trim();
        let low = t.to_ascii_lowercase();
        let words: Vec<&str> = low.split_whitespace().collect();
        if !inside {
            if words.len() == 2 && words[0] == ".lib" && words[1] == section.to_ascii_lowercase() {
                inside = true;
                found = true;
            }
            continue;
        }
        if words.first() == Some(&".endl") {
            return Ok(out);
        }
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        if let Some(rest) = t.strip_prefix('+') {
            match out.last_mut() {
                Some(l) => {
                    let l: &mut String = l;
                    l.push(' ');
                    l.push_str(rest.trim());
                }
                None => return Err(format!("{label}: section {section} starts with a continuation line")),
            }
        } else {
            out.push(t.to_string());
        }
    }
    Err(if found { format!("{label}: section {section} has no .endl") } else { format!("{label}: no section '.lib {section}'") })
}

/// The file named by an `.include` line, relative to `dir`.
fn include_target(line: &str, dir: &Path) -> Option<PathBuf> {
    let low = line.to_ascii_lowercase();
    let rest = low.strip_prefix(".include").or_else(|| low.strip_prefix(".inc"))?;
    let off = line.len() - rest.len();
    let name = line[off..].trim().trim_matches(|c| c == '"' || c == '\'');
    if name.is_empty() {
        return None;
    }
    Some(dir.join(name))
}

/// What one included file holds.
#[derive(Debug, PartialEq)]
enum FileKind {
    /// Only `.param` and `.option(s)` statements: kept whole.
    Parameters,
    /// `.subckt` definitions: scanned for the devices asked for.
    Subcircuits,
    /// Anything else (`.model` cards, further includes, ...): left out.
    Other,
}

fn classify(text: &str) -> FileKind {
    let (mut params, mut subckt, mut other) = (false, false, false);
    let mut depth = 0usize;
    for raw in text.lines() {
        let t = raw.trim().to_ascii_lowercase();
        if t.is_empty() || t.starts_with('*') || t.starts_with('+') {
            continue;
        }
        if t.starts_with(".subckt") {
            subckt = true;
            depth += 1;
        } else if t.starts_with(".ends") {
            depth = depth.saturating_sub(1);
        } else if depth > 0 {
            continue;
        } else if t.starts_with(".param") || t.starts_with(".option") {
            params = true;
        } else {
            other = true;
        }
    }
    if subckt {
        FileKind::Subcircuits
    } else if params && !other {
        FileKind::Parameters
    } else {
        FileKind::Other
    }
}

/// The `.subckt name ...` ... `.ends` block of `name` in `text`, verbatim.
fn subckt_block<'a>(text: &'a str, name: &str) -> Option<&'a str> {
    let mut start = None;
    let mut pos = 0usize;
    for line in text.split_inclusive('\n') {
        let t = line.trim();
        let mut w = t.split_whitespace();
        let head = w.next().map(|s| s.to_ascii_lowercase());
        match (start, head.as_deref()) {
            (None, Some(".subckt")) if w.next() == Some(name) => start = Some(pos),
            (Some(s), Some(".ends")) => {
                return Some(&text[s..pos + line.len()]);
            }
            _ => {}
        }
        pos += line.len();
    }
    None
}

impl Models {
    /// The deck lines that load the models (staged as `models.spice`), with
    /// no newline at the end.
    pub fn deck_lines(&self) -> String {
        format!("* device models: {}\n* models sha256 {}\n.include \"{STAGED_NAME}\"", self.note, self.digest)
    }

    /// The model subset of `kit` at `corner` for `devices` (subcircuit
    /// names such as sky130_fd_pr__nfet_01v8). `users` names, per device,
    /// the netlist or cell that instantiates it, for the error message.
    pub fn subset(kit: &Kit, corner: &str, devices: &BTreeSet<String>, users: &dyn Fn(&str) -> String) -> Result<Models, String> {
        let lib = &kit.model_lib;
        let dir = lib.parent().ok_or_else(|| format!("{} has no folder", lib.display()))?;
        let lines = section_lines(&read(lib)?, corner, &lib.display().to_string())?;
        // Files are named relative to the kit's root, so the text (and the
        // cache key) does not depend on where the kit is installed.
        let rel = |p: &Path| p.strip_prefix(&kit.root).unwrap_or(p).display().to_string();
        let mut text = format!(
            "* irsmith model subset of {} {} section {corner}, for {}.\n* Built at run time from the kit's files, read in place; not a kit file.\n",
            kit.name,
            rel(lib),
            devices.iter().cloned().collect::<Vec<_>>().join(", ")
        );
        let mut found: BTreeSet<String> = BTreeSet::new();
        let mut left_out = Vec::new();
        for l in &lines {
            let low = l.to_ascii_lowercase();
            if low.starts_with(".param") || low.starts_with(".option") {
                text.push_str(l);
                text.push('\n');
            } else if let Some(f) = include_target(l, dir) {
                let body = read(&f)?;
                match classify(&body) {
                    FileKind::Parameters => {
                        text.push_str(&format!("* ---- {} (whole)\n", rel(&f)));
                        text.push_str(&body);
                        if !body.ends_with('\n') {
                            text.push('\n');
                        }
                    }
                    FileKind::Subcircuits => {
                        let mut took = Vec::new();
                        for d in devices {
                            if found.contains(d) {
                                continue;
                            }
                            if let Some(b) = subckt_block(&body, d) {
                                text.push_str(&format!("* ---- {} (.subckt {d})\n", rel(&f)));
                                text.push_str(b);
                                found.insert(d.clone());
                                took.push(d.clone());
                            }
                        }
                        if took.is_empty() {
                            left_out.push(rel(&f));
                        }
                    }
                    FileKind::Other => left_out.push(rel(&f)),
                }
            } else {
                return Err(format!("{}: section {corner}: statement '{l}' is neither .param, .option nor .include", lib.display()));
            }
        }
        let missing: Vec<String> = devices.iter().filter(|d| !found.contains(*d)).map(|d| format!("{d} (used by {})", users(d))).collect();
        if !missing.is_empty() {
            return Err(format!(
                "the model subset of {} section {corner} holds no subcircuit for device {}: no subcircuit file of the section defines it",
                lib.display(),
                missing.join(", ")
            ));
        }
        text.push_str(&format!("* left out (define nothing the cells use): {}\n", left_out.join(", ")));
        let digest = crate::sim::cache::sha256_hex(text.as_bytes());
        let note = format!("subset of {} section {corner} ({})", kit.name, devices.iter().cloned().collect::<Vec<_>>().join(", "));
        Ok(Models { text: Arc::from(text), digest, note })
    }

    /// The kit's combined library itself (`.lib <path> <corner>`), whose
    /// digest covers the text of every file the section includes, followed
    /// through nested includes.
    pub fn full_library(kit: &Kit, corner: &str) -> Result<Models, String> {
        let lib = &kit.model_lib;
        let dir = lib.parent().ok_or_else(|| format!("{} has no folder", lib.display()))?;
        let lines = section_lines(&read(lib)?, corner, &lib.display().to_string())?;
        let mut h = Sha256::new();
        let text = format!(".lib \"{}\" {corner}\n", lib.display());
        h.update(text.as_bytes());
        for l in &lines {
            h.update(l.as_bytes());
            h.update(b"\n");
            if let Some(f) = include_target(l, dir) {
                hash_file_tree(&f, &mut h, 0)?;
            }
        }
        Ok(Models { text: Arc::from(text), digest: crate::sim::cache::hex(&h.finalize()), note: format!("{} {} section {corner} (the whole library)", kit.name, lib.display()) })
    }
}

fn hash_file_tree(f: &Path, h: &mut Sha256, depth: usize) -> Result<(), String> {
    if depth > 8 {
        return Err(format!("{}: includes nested deeper than 8", f.display()));
    }
    let body = read(f)?;
    h.update(f.display().to_string().as_bytes());
    h.update(b"\0");
    h.update(body.as_bytes());
    let dir = f.parent().unwrap_or(Path::new("."));
    for l in body.lines() {
        if let Some(g) = include_target(l.trim(), dir) {
            hash_file_tree(&g, h, depth + 1)?;
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIB: &str = "* lib\n.lib tt\n.param A=0\n+ B=1\n.include \"p.spice\"\n.include \"m.spice\"\n.include \"o.spice\"\n.endl tt\n.lib ss\n.param A=1\n.endl ss\n";

    fn fake_kit(tag: &str, model_text: &str) -> (Kit, PathBuf) {
        let d = std::env::temp_dir().join(format!("irsmith-models-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        std::fs::write(d.join("lib.spice"), LIB).unwrap();
        std::fs::write(d.join("p.spice"), "* params\n.option scale=1.0u\n.param\n+ x = 1\n").unwrap();
        std::fs::write(d.join("m.spice"), model_text).unwrap();
        std::fs::write(d.join("o.spice"), ".model d1 d\n").unwrap();
        let kit = Kit { name: "k".into(), root: d.clone(), model_lib: d.join("lib.spice"), liberty_tt: d.join("l"), cell_spice: d.join("s"), lef: d.join("f") };
        (kit, d)
    }

    const M: &str = ".subckt  dev_a  d g s b  mult=1\n.param l=1\nM1 d g s b mod_a l={l}\n.model mod_a nmos level=54\n.ends dev_a\n.subckt dev_b d g s b\n.ends dev_b\n";

    #[test]
    fn subset_keeps_parameters_and_the_devices_asked_for() {
        let (kit, d) = fake_kit("keep", M);
        let devs: BTreeSet<String> = ["dev_a".to_string()].into();
        let m = Models::subset(&kit, "tt", &devs, &|_| "cell x".into()).unwrap();
        assert!(m.text.contains(".param A=0 B=1\n"), "{}", m.text);
        assert!(m.text.contains(".option scale=1.0u"));
        assert!(m.text.contains(".subckt  dev_a  d g s b  mult=1\n.param l=1\nM1 d g s b mod_a l={l}\n.model mod_a nmos level=54\n.ends dev_a\n"));
        assert!(!m.text.contains("dev_b"));
        assert!(!m.text.contains(".model d1"), "a file of .model cards only is left out");
        assert!(!m.text.contains(".param A=1"), "another section's switches are not taken");
        let _ = std::fs::remove_dir_all(d);
    }

    #[test]
    fn a_device_outside_the_subset_is_named() {
        let (kit, d) = fake_kit("miss", M);
        let devs: BTreeSet<String> = ["dev_a".to_string(), "sky130_fd_pr__res_nokit".to_string()].into();
        let e = Models::subset(&kit, "tt", &devs, &|_| "cell nand9".into()).unwrap_err();
        assert!(e.contains("sky130_fd_pr__res_nokit (used by cell nand9)"), "{e}");
        let e = Models::subset(&kit, "nokit_corner", &devs, &|_| "x".into()).unwrap_err();
        assert!(e.contains("no section '.lib nokit_corner'"), "{e}");
        let _ = std::fs::remove_dir_all(d);
    }

    #[test]
    fn digest_follows_one_model_parameter() {
        let (kit, d) = fake_kit("dig", M);
        let devs: BTreeSet<String> = ["dev_a".to_string()].into();
        let a = Models::subset(&kit, "tt", &devs, &|_| "x".into()).unwrap();
        let fa = Models::full_library(&kit, "tt").unwrap();
        std::fs::write(d.join("m.spice"), M.replace("level=54", "level=54 vth0=0.5")).unwrap();
        let b = Models::subset(&kit, "tt", &devs, &|_| "x".into()).unwrap();
        let fb = Models::full_library(&kit, "tt").unwrap();
        assert_ne!(a.digest, b.digest);
        assert_ne!(fa.digest, fb.digest, "the full library's digest covers the included files");
        // A change in a file the subset leaves out moves only the full digest.
        std::fs::write(d.join("o.spice"), ".model d1 d is=1e-15\n").unwrap();
        let c = Models::subset(&kit, "tt", &devs, &|_| "x".into()).unwrap();
        let fc = Models::full_library(&kit, "tt").unwrap();
        assert_eq!(b.digest, c.digest);
        assert_ne!(fb.digest, fc.digest);
        let _ = std::fs::remove_dir_all(d);
    }

    #[test]
    fn classify_files() {
        assert_eq!(classify("* c\n.param a=1\n+ b=2\n.option scale=1u\n"), FileKind::Parameters);
        assert_eq!(classify(".subckt x a\n.param q=1\n.ends x\n"), FileKind::Subcircuits);
        assert_eq!(classify(".model m nmos\n"), FileKind::Other);
        assert_eq!(classify(".param a=1\n.include \"z\"\n"), FileKind::Other);
    }
}
