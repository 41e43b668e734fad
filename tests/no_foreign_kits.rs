//! No tracked file names a process, kit or node that is not on this
//! machine, and no test passes a made-up kit name other than `nokit`
//! (the specification's CI: "Name no process or kit that isn't on this
//! machine, in tests either: a test of a wrong kit name passes the made-up
//! name nokit"). A paper's own process is referred to by the paper's title
//! and section, never by name.
//!
//! What is looked for, in every file `git ls-files` lists:
//! - a node: an integer number of nanometres ("NN nm", "NNnm", "NN-nm",
//!   "NN (nm)", nanometre spelt out) other than the nodes of the kits here
//!   (130 nm: sky130A and ihp-sg13g2; 7 nm: asap7); a length is written in
//!   um, or in nm with its decimals (the 4.15 nm oxide); a number of um
//!   followed by a process word ("0.NN um process", "... node", "... CMOS")
//!   other than 0.13 um;
//! - a foundry or a kit family that has no kit here: named in
//!   `foreign_names` (foundries, academic and predictive kits);
//! - a kit-like name (sky, asap, sg or gf followed by a digit: sky130A,
//!   sky130_fd_sc_hd__inv_4, ihp-sg13g2's sg13g2, asap7) that is not the
//!   name, or a family prefix of the name, of a kit or library under
//!   $PDK_ROOT (a folder there, or in a kit's libs.ref/ or libraries/);
//! - a wrong kit name: a string ending in "kit" (`"no-su~ch-kit"`; not a
//!   made-up name built on nokit, as a device `..._nokit`),
//!   or the name given to `--kit`, to Kit::locate or Kit::locate_in, or
//!   in an error's `kit '<name>'`, that is neither `nokit` nor a kit here.
//!
//! The names this test looks for are written with a `~` inside them, taken
//! out where they are used (`plant`), so that this file holds none of them.
//! A file that cannot be read, a missing git or an unreadable $PDK_ROOT
//! fails the test: a check that cannot run is not a pass.
mod common;
use common::committed_files;
use std::path::Path;
use std::process::Command;

/// A name or line written with `~` inside it, as it is meant.
fn plant(s: &str) -> String {
    s.replace('~', "")
}

/// The nodes of the kits on this machine, in nm and in um.
const NODES_NM: [u32; 2] = [130, 7];
const NODES_UM: [&str; 2] = ["0.13", "0.130"];

/// The word after a number of um that makes it a process node.
const PROCESS_WORDS: [&str; 9] = ["process", "processes", "node", "nodes", "technology", "tech", "cmos", "pdk", "kit"];

/// Foundries and kit families with no kit on this machine, as runs of
/// lowercase words (a name's last word may carry a number: the kit
/// family's node or variant).
fn foreign_names() -> Vec<Vec<String>> {
    [
        "ts~mc",
        "glo~balfoundries",
        "glo~bal foundries",
        "u~mc",
        "sm~ic",
        "xf~ab",
        "x f~ab",
        "tow~erjazz",
        "tow~er jazz",
        "tow~er semiconductor",
        "sam~sung",
        "free~pdk",
        "nan~gate",
        "p~tm",
        "bp~tm",
        "gp~dk",
        "sa~ed",
        "o~su",
        "predic~tive technology model",
    ]
    .iter()
    .map(|n| plant(n).split(' ').map(String::from).collect())
    .collect()
}

/// Kit families, each followed by a digit in a kit's or library's name.
const KIT_FAMILIES: [&str; 4] = ["sky", "asap", "sg", "gf"];

/// The kits and libraries under a kit root: its folders, and the folders
/// of each one's libs.ref/ and libraries/, in lowercase.
fn machine_kits(pdk_root: &Path) -> Result<Vec<String>, String> {
    let names = |d: &Path| -> Result<Vec<String>, String> {
        Ok(std::fs::read_dir(d)
            .map_err(|e| format!("cannot read {}: {e}", d.display()))?
            .flatten()
            .filter(|e| e.path().is_dir())
            .map(|e| e.file_name().to_string_lossy().to_string())
            .collect())
    };
    let kits = names(pdk_root)?;
    let mut all = kits.clone();
    for k in &kits {
        for sub in ["libs.ref", "libraries"] {
            let d = pdk_root.join(k).join(sub);
            if d.is_dir() {
                all.extend(names(&d)?);
            }
        }
    }
    if all.is_empty() {
        return Err(format!("no kit under {}", pdk_root.display()));
    }
    Ok(all.iter().map(|n| n.to_lowercase()).collect())
}

/// Whether a kit-like name (lowercase) is here: a kit or library of that
/// name, a family prefix of one (sky130, sg13g2), or one of them with more
/// after an underscore (a device or cell of a library comes after `__`
/// and is cut off before).
fn kit_here(name: &str, kits: &[String]) -> bool {
    let name = name.split("__").next().unwrap_or(name);
    kits.iter().any(|k| k == name || k.starts_with(name) || name.starts_with(&format!("{k}_")))
}

/// A wrong kit name given where a kit is named: `nokit` and the kits
/// here are right; a name that is not a plain name (a path) is not a kit
/// name at all.
fn wrong_kit(name: &str, kits: &[String]) -> bool {
    let plain = !name.is_empty() && !name.contains("..") && name.chars().all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '-' | '.'));
    plain && name != "nokit" && !kits.contains(&name.to_lowercase())
}

/// The integer (or decimal) number that ends just before `at` in `line`,
/// over blanks, a hyphen or an opening bracket ("NN (nm" gives NN); none
/// where the digits end a name (x2, sky130).
fn number_before(line: &str, at: usize) -> Option<String> {
    let head = line[..at].trim_end_matches([' ', '\t', '-', '(']);
    let digits: String = head.chars().rev().take_while(|c| c.is_ascii_digit() || *c == '.').collect::<Vec<_>>().into_iter().rev().collect();
    let digits = digits.trim_start_matches('.').to_string();
    if digits.is_empty() || !digits.starts_with(|c: char| c.is_ascii_digit()) {
        return None;
    }
    // A number that is part of a name (sky130_..., x2) is not a number.
    let before = head[..head.len() - digits.len()].chars().next_back();
    if before.is_some_and(|c| c.is_alphanumeric() || c == '_') {
        return None;
    }
    Some(digits.trim_end_matches('.').to_string())
}

/// Where `unit` stands as a unit in `line` (lowercase): not inside a word.
fn unit_at(line: &str, unit: &str) -> Vec<usize> {
    line.match_indices(unit)
        .filter(|(at, _)| {
            let before = line[..*at].chars().next_back();
            let after = line[at + unit.len()..].chars().next();
            !before.is_some_and(|c| c.is_alphabetic()) && !after.is_some_and(|c| c.is_alphanumeric())
        })
        .map(|(at, _)| at)
        .collect()
}

/// The node named in a line, if any: "NN nm" with NN not a node here, or
/// "N.NN um <process word>" with N.NN not one.
fn foreign_node(line: &str) -> Option<String> {
    let l = line.to_lowercase();
    let nm_units = ["nm", "nanometre", "nanometres", "nanometer", "nanometers"];
    for u in nm_units {
        for at in unit_at(&l, u) {
            if let Some(n) = number_before(&l, at) {
                if !n.contains('.') && !NODES_NM.iter().any(|k| n.parse::<u32>() == Ok(*k)) {
                    return Some(format!("{n} {u}"));
                }
            }
        }
    }
    for u in ["um", "µm", "μm", "micron"] {
        for at in unit_at(&l, u) {
            let Some(n) = number_before(&l, at) else { continue };
            let next: Vec<&str> = l[at + u.len()..].split(|c: char| !c.is_alphanumeric()).filter(|w| !w.is_empty()).take(1).collect();
            if next.iter().any(|w| PROCESS_WORDS.contains(w)) && !NODES_UM.contains(&n.as_str()) {
                return Some(format!("{n} {u} {}", next.join(" ")));
            }
        }
    }
    None
}

/// A foundry or foreign kit family named in a line.
fn foreign_name(line: &str) -> Option<String> {
    let l = line.to_lowercase();
    let words: Vec<&str> = l.split(|c: char| !c.is_ascii_alphanumeric()).filter(|w| !w.is_empty()).collect();
    for name in foreign_names() {
        for start in 0..words.len() {
            let Some(ws) = words.get(start..start + name.len()) else { break };
            let last = name.len() - 1;
            let ok = ws[..last] == name[..last] && ws[last].strip_prefix(name[last].as_str()).is_some_and(|rest| rest.is_empty() || rest.starts_with(|c: char| c.is_ascii_digit()));
            if ok {
                return Some(ws.join(" "));
            }
        }
    }
    // A foundry's own node names (the word before a number of its node).
    for w in words.windows(2) {
        if w[0] == plant("int~el") && w[1].starts_with(|c: char| c.is_ascii_digit()) {
            return Some(w.join(" "));
        }
    }
    None
}

/// A kit-like word of a line that is not a kit or library here.
fn foreign_kit_word(line: &str, kits: &[String]) -> Option<String> {
    let l = line.to_lowercase();
    for w in l.split(|c: char| !(c.is_ascii_alphanumeric() || c == '_')).filter(|w| !w.is_empty()) {
        let family = KIT_FAMILIES.iter().any(|f| w.strip_prefix(f).is_some_and(|rest| rest.starts_with(|c: char| c.is_ascii_digit())));
        if family && !kit_here(w, kits) {
            return Some(w.to_string());
        }
    }
    None
}

/// The names a line gives as a kit: a quoted name ending in "kit", the
/// word after `--kit`, the last quoted name in a call of Kit::locate or
/// Kit::locate_in, and the name in `kit '<name>'`.
fn kit_names_given(line: &str) -> Vec<String> {
    let mut given = Vec::new();
    let quoted = |s: &str, q: char| -> Vec<String> {
        s.split(q).skip(1).step_by(2).map(String::from).collect()
    };
    // A string (in code or a shell line) that names a kit; a name in
    // backticks is code's (`from_kit`), and a made-up name built on nokit
    // (a device sky130_fd_pr__res_nokit) is one.
    for q in ['"', '\''] {
        given.extend(quoted(line, q).into_iter().filter(|n| n.to_lowercase().ends_with("kit") && !n.to_lowercase().ends_with("nokit") && n != "kit" && n.starts_with(|c: char| c.is_ascii_alphanumeric()) && n.chars().all(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '-' | '.'))));
    }
    for (at, m) in line.match_indices("--kit") {
        if let Some(k) = kit_option_value(&line[at + m.len()..]) {
            given.push(k);
        }
    }
    for call in ["locate(", "locate_in("] {
        for (at, m) in line.match_indices(call) {
            // The call's arguments, to its own closing bracket.
            let args = &line[at + m.len()..];
            let mut depth = 0usize;
            let end = args
                .char_indices()
                .find(|(_, c)| match c {
                    '(' => {
                        depth += 1;
                        false
                    }
                    ')' if depth == 0 => true,
                    ')' => {
                        depth -= 1;
                        false
                    }
                    _ => false,
                })
                .map_or(args.len(), |(i, _)| i);
            let args = &args[..end];
            if let Some(last) = quoted(args, '"').pop() {
                given.push(last);
            }
        }
    }
    for q in ['\'', '"'] {
        for (at, m) in line.match_indices(&format!("kit {q}")) {
            let rest = &line[at + m.len()..];
            if let Some(end) = rest.find(q) {
                given.push(rest[..end].to_string());
            }
        }
    }
    given
}

/// The name given to `--kit`, from what follows the option: `--kit <name>`
/// or `--kit=<name>` in a command line, `"--kit", "<name>"` in an argument list; none
/// where a variable follows (`"--kit", kit`, `--kit $KIT`) or the option
/// stands alone (`--kit` in prose).
fn kit_option_value(rest: &str) -> Option<String> {
    let word = |s: &str| -> Option<String> {
        let w: String = s.chars().take_while(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '-' | '.')).collect();
        (!w.is_empty()).then_some(w)
    };
    let literal = |s: &str| -> Option<String> { s.strip_prefix('"').and_then(|r| r.find('"').map(|e| r[..e].to_string())) };
    if let Some(r) = rest.strip_prefix('"') {
        // The end of the option's own literal in an argument list.
        return literal(r.trim_start_matches([',', ' ']));
    }
    let r = rest.strip_prefix(['=', ' '])?.trim_start();
    if r.starts_with('"') {
        literal(r)
    } else {
        word(r)
    }
}

/// Every foreign name in `text`, as `line: what: the line`.
fn foreign(text: &str, kits: &[String]) -> Vec<String> {
    let mut hits = Vec::new();
    for (n, line) in text.lines().enumerate() {
        let mut what: Vec<String> = Vec::new();
        if let Some(x) = foreign_node(line) {
            what.push(format!("a node not here ({x})"));
        }
        if let Some(x) = foreign_name(line) {
            what.push(format!("a foundry or kit not here ({x})"));
        }
        if let Some(x) = foreign_kit_word(line, kits) {
            what.push(format!("a kit or library not under $PDK_ROOT ({x})"));
        }
        for k in kit_names_given(line) {
            if wrong_kit(&k, kits) {
                what.push(format!("a wrong kit name other than nokit ({k})"));
            }
        }
        if !what.is_empty() {
            hits.push(format!("{}: {}: {}", n + 1, what.join("; "), line.trim()));
        }
    }
    hits
}

fn kits_here() -> Vec<String> {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set: the kits on this machine are read there");
    machine_kits(Path::new(&root)).unwrap()
}

/// The kits of the planted cases: the ones this machine has, fixed here so
/// that the cases do not depend on the machine.
fn fixed_kits() -> Vec<String> {
    ["sky130A", "sky130_fd_sc_hdll", "sky130_fd_bd_sram", "ihp-sg13g2", "asap7", "skywater-pdk", "sky130_fd_pr", "sky130_fd_sc_hd", "sky130_fd_io", "sky130_sram_macros", "sg13g2_stdcell", "sg13g2_pr"].iter().map(|s| s.to_lowercase()).collect()
}

#[test]
fn no_tracked_file_names_a_foreign_kit_or_process() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kits = kits_here();
    let mut hits = Vec::new();
    for f in committed_files(root).unwrap() {
        let bytes = std::fs::read(root.join(&f)).unwrap_or_else(|e| panic!("cannot read the committed file {f}: {e}"));
        for h in foreign(&String::from_utf8_lossy(&bytes), &kits) {
            hits.push(format!("{f}:{h}"));
        }
    }
    assert!(hits.is_empty(), "tracked files name a process or kit that is not on this machine, or a wrong kit name other than nokit (refer to a paper's process by its title and section):\n{}", hits.join("\n"));
}

#[test]
fn the_kits_of_this_machine_are_read_under_pdk_root() {
    let kits = kits_here();
    for k in ["sky130a", "sky130_fd_sc_hd", "sky130_fd_pr"] {
        assert!(kits.iter().any(|x| x == k), "{k} not under $PDK_ROOT: {kits:?}");
    }
    let d = std::env::temp_dir().join(format!("irsmith-nokits-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    assert!(machine_kits(&d).is_err(), "a missing kit root must fail");
    std::fs::create_dir_all(&d).unwrap();
    assert!(machine_kits(&d).is_err(), "an empty kit root must fail");
    std::fs::remove_dir_all(&d).ok();
}

#[test]
fn each_kind_of_foreign_name_is_found() {
    let kits = fixed_kits();
    for planted in [
        "The paper's process (a 45~ nm predictive model at 1.0 V) differs.",
        "on a 65~nm node",
        "the 90-~nm technology",
        "PMOS P~TM 45(n~m), Typical",
        "L=45 (~nm), W=450 (~nm)",
        "twenty-28~ nanometre parts",
        "a 0.18~ um process",
        "the 0.35~ µm CMOS cells",
        "T~SMC N28",
        "Glo~balFoundries 22FDX",
        "the g~f180mcu kit",
        "G~F180MCU",
        "Free~PDK45 cells",
        "Nan~gate45 library",
        "models from P~TM",
        "UM~C 40",
        "X-F~AB XH018",
        "Int~el 4 process",
        "the sky1~30B kit",
        "sk~y90 cells",
        "sky130_fd_sc_h~s__inv_1",
        "asa~p5 models",
        "s~g25 kit",
        "let e = run(&paths, \"no-su~ch-kit\", &[], 1);",
        "Kit::locate(\"b~ogus\")",
        "Kit::locate_in(Path::new(&root), \"wr~ong\")",
        "irsmith -~-kit sky1~30B characterise",
        "c.args([\"-~-kit\", \"f~ake\", \"check\"]);",
        "assert!(e.contains(\"k~it 'oth~er' not found\"));",
        "a test passes \"fake~kit\" as its kit",
        "run.sh --cells inv_4 'wrong~_kit'",
    ] {
        let line = plant(planted);
        assert_eq!(foreign(&format!("a first line\n{line}\n"), &kits).len(), 1, "not found: {line}");
    }
}

#[test]
fn names_of_this_machine_and_lengths_are_not_taken_for_foreign_ones() {
    let kits = fixed_kits();
    for fine in [
        "sky130A under $PDK_ROOT, sky130_fd_sc_hd__inv_4 and sky130_fd_pr__pfet_01v8_hvt",
        "sky130_fd_sc_hdll, sky130_fd_bd_sram, ihp-sg13g2 (sg13g2_stdcell) and asap7",
        "fn sky130a_is_found_in_place() {",
        "Cox of the 4.15 nm oxide plus overlaps; rounded to 0.1 nm",
        "a 130 nm process, as is the 0.13 um one; 7 nm",
        "W=0.65 L=0.15 um, 0.42 um wide cells, 0.5 um cells",
        "\"Intel(R) Xeon(R) Processor\"",
        "Kit::locate_in(Path::new(&root), \"nokit\"); Kit::locate(\"sky130A\"); Kit::locate(kit)",
        "assert!(e.contains(\"kit 'nokit' not found\"), \"{e}\");",
        "c.args([\"--kit\", kit, \"characterise\"]);",
        "Global options: `--kit` (default sky130A, under $PDK_ROOT)",
        "Kit::locate_in(Path::new(&root), \"../x\")",
        "\"nokit_cell\", \"nokit-gate\", \"kit\", fake_kit(), from_kit",
        "irsmith --kit nokit characterise; irsmith --kit=sky130A check",
        "2 um of metal; 1.8 V; 25 C; the nm of a name like inv_4nm",
    ] {
        assert!(foreign(fine, &kits).is_empty(), "taken for a foreign name: {fine}: {:?}", foreign(fine, &kits));
    }
}

/// A line planted in a copy of a committed file is found, and only that.
#[test]
fn a_name_planted_in_a_copy_of_a_committed_file_is_found() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kits = fixed_kits();
    for f in ["reports/irsmith.md", "src/bench.rs"] {
        let text = std::fs::read_to_string(root.join(f)).unwrap();
        assert!(foreign(&text, &kits).is_empty(), "{f}: {:?}", foreign(&text, &kits));
        let planted = text.replacen("sky130A", &plant("sky1~30B"), 1);
        assert_ne!(planted, text, "{f} names sky130A");
        assert_eq!(foreign(&planted, &kits).len(), 1, "{f}");
    }
    let text = std::fs::read_to_string(root.join("src/bench.rs")).unwrap();
    let planted = text.replacen("\"nokit\"", &plant("\"no-su~ch-kit\""), 1);
    assert_ne!(planted, text, "src/bench.rs passes nokit");
    assert_eq!(foreign(&planted, &kits).len(), 1);
}

#[test]
fn a_folder_that_is_not_a_repository_fails() {
    let d = std::env::temp_dir().join(format!("irsmith-nogit-kits-{}", std::process::id()));
    std::fs::create_dir_all(&d).unwrap();
    let outside = Command::new("git").args(["rev-parse", "--git-dir"]).current_dir(&d).output().is_ok_and(|o| !o.status.success());
    if outside {
        assert!(committed_files(&d).is_err());
    }
    std::fs::remove_dir_all(&d).ok();
}
