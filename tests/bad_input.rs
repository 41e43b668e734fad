//! Bad input gets a clear error that names the input and leaves the cache
//! unchanged: a wrong kit name (the made-up `nokit`), a missing ngspice, an
//! ngspice of another release, a garbled netlist, a garbled Liberty header
//! and a cache folder that cannot be written.
use std::path::{Path, PathBuf};
use std::process::Command;

fn scratch(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("irsmith-bad-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// A cache folder holding one entry, and a snapshot of it.
fn seeded_cache(d: &Path) -> (PathBuf, Vec<(PathBuf, Vec<u8>)>) {
    let c = d.join("cache");
    std::fs::create_dir_all(c.join("ab")).unwrap();
    std::fs::write(c.join("ab").join("abcd.json"), b"{\"seed\":1}").unwrap();
    let snap = snapshot(&c);
    (c, snap)
}

fn snapshot(dir: &Path) -> Vec<(PathBuf, Vec<u8>)> {
    let mut v = Vec::new();
    let mut stack = vec![dir.to_path_buf()];
    while let Some(p) = stack.pop() {
        for e in std::fs::read_dir(&p).unwrap().flatten() {
            let q = e.path();
            if q.is_dir() {
                stack.push(q);
            } else {
                v.push((q.clone(), std::fs::read(&q).unwrap()));
            }
        }
    }
    v.sort();
    v
}

fn irsmith(root: &Path, out: &Path, cache: &Path, kit: &str, env: &[(&str, &str)]) -> (bool, String) {
    let mut c = Command::new(env!("CARGO_BIN_EXE_irsmith"));
    c.args(["--root", root.to_str().unwrap(), "--out", out.to_str().unwrap(), "--cache", cache.to_str().unwrap(), "--kit", kit, "characterise", "--set", "nominal", "--cells", "inv_4", "-j", "1"]);
    for (k, v) in env {
        c.env(k, v);
    }
    let o = c.output().expect("run irsmith");
    (o.status.success(), String::from_utf8_lossy(&o.stderr).to_string())
}

#[test]
fn wrong_kit_name() {
    let d = scratch("kit");
    let (cache, before) = seeded_cache(&d);
    let (ok, err) = irsmith(root(), &d.join("out"), &cache, "nokit", &[]);
    assert!(!ok);
    assert!(err.contains("kit 'nokit' not found"), "{err}");
    assert_eq!(snapshot(&cache), before, "the cache changed");
}

#[test]
fn missing_ngspice() {
    let d = scratch("ngspice");
    let (cache, before) = seeded_cache(&d);
    let (ok, err) = irsmith(root(), &d.join("out"), &cache, "sky130A", &[("IRSMITH_NGSPICE", "/nonexistent/ngspice")]);
    assert!(!ok);
    assert!(err.contains("cannot run ngspice") && err.contains("/nonexistent/ngspice"), "{err}");
    assert_eq!(snapshot(&cache), before, "the cache changed");
}

/// An ngspice of another release (a stub script written here that prints
/// ngspice-44's banner for `-v`) is refused, naming the release found, and
/// the cache is left as it was.
#[test]
fn ngspice_of_another_release() {
    use std::os::unix::fs::PermissionsExt;
    let d = scratch("ngspice44");
    let (cache, before) = seeded_cache(&d);
    let stub = d.join("ngspice");
    std::fs::write(&stub, "#!/bin/sh\necho '******'\necho '** ngspice-44 : Circuit level simulation program'\necho '******'\nexit 0\n").unwrap();
    std::fs::set_permissions(&stub, std::fs::Permissions::from_mode(0o755)).unwrap();
    let (ok, err) = irsmith(root(), &d.join("out"), &cache, "sky130A", &[("IRSMITH_NGSPICE", stub.to_str().unwrap())]);
    assert!(!ok);
    assert!(err.contains("is ngspice 44 ('ngspice-44 : Circuit level simulation program')") && err.contains("needs ngspice 45") && err.contains(stub.to_str().unwrap()), "{err}");
    assert_eq!(snapshot(&cache), before, "the cache changed");
    assert!(!d.join("out").join("results").exists(), "results were written");
}

#[test]
fn garbled_netlist() {
    let d = scratch("netlist");
    let (cache, before) = seeded_cache(&d);
    let proj = d.join("proj");
    std::fs::create_dir_all(proj.join("cells")).unwrap();
    for c in ["inv_4", "nand2_1", "nand3_1", "o21ai_1", "xnor2_1"] {
        for ext in ["spice", "toml"] {
            let f = format!("{c}.{ext}");
            std::fs::copy(root().join("cells").join(&f), proj.join("cells").join(&f)).unwrap();
        }
    }
    let p = proj.join("cells/inv_4.spice");
    let t = std::fs::read_to_string(&p).unwrap().replacen("w=0.65", "w=0.6x5", 1);
    std::fs::write(&p, t).unwrap();
    let (ok, err) = irsmith(&proj, &d.join("out"), &cache, "sky130A", &[]);
    assert!(!ok);
    assert!(err.contains("inv_4.spice:") && err.contains("not a number"), "{err}");
    assert_eq!(snapshot(&cache), before, "the cache changed");
}

#[test]
fn garbled_liberty_header() {
    let d = scratch("liberty");
    let (cache, before) = seeded_cache(&d);
    let real = PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT set")).join("sky130A");
    // A kit folder outside the project: links to the real kit but for a
    // copy of the tt Liberty whose time_unit lost its value.
    let fake = d.join("pdk").join("sky130A");
    std::fs::create_dir_all(fake.join("libs.ref/sky130_fd_sc_hd/lib")).unwrap();
    std::os::unix::fs::symlink(real.join("libs.tech"), fake.join("libs.tech")).unwrap();
    std::os::unix::fs::symlink(real.join("libs.ref/sky130_fd_sc_hd/spice"), fake.join("libs.ref/sky130_fd_sc_hd/spice")).unwrap();
    std::os::unix::fs::symlink(real.join("libs.ref/sky130_fd_sc_hd/lef"), fake.join("libs.ref/sky130_fd_sc_hd/lef")).unwrap();
    let name = "sky130_fd_sc_hd__tt_025C_1v80.lib";
    let text = std::fs::read_to_string(real.join("libs.ref/sky130_fd_sc_hd/lib").join(name)).unwrap();
    assert!(text.contains("time_unit : \"1ns\";"));
    std::fs::write(fake.join("libs.ref/sky130_fd_sc_hd/lib").join(name), text.replacen("time_unit : \"1ns\";", "time_unit : ;", 1)).unwrap();
    let (ok, err) = irsmith(root(), &d.join("out"), &cache, "sky130A", &[("PDK_ROOT", d.join("pdk").to_str().unwrap())]);
    assert!(!ok);
    assert!(err.contains(name) && err.contains("time_unit"), "{err}");
    assert_eq!(snapshot(&cache), before, "the cache changed");
}

/// A cache folder that cannot be written stops `characterise` and
/// `validate` before any job, with an error naming the folder, and nothing
/// is written to the results. The folder sits under a regular file, so
/// this holds when the tests run as root too (a read-only mode would not
/// stop root's writes).
#[test]
fn unwritable_cache_folder() {
    let d = scratch("cache");
    std::fs::write(d.join("file"), "a regular file").unwrap();
    let cache = d.join("file").join("cache");
    let (ok, err) = irsmith(root(), &d.join("out"), &cache, "sky130A", &[]);
    assert!(!ok);
    assert!(err.contains(&format!("the cache folder {} cannot be written", cache.display())), "{err}");
    assert!(!d.join("out").join("results").exists(), "results were written");
    let o = Command::new(env!("CARGO_BIN_EXE_irsmith"))
        .args(["--root", root().to_str().unwrap(), "--out", d.join("out").to_str().unwrap(), "--cache", cache.to_str().unwrap(), "validate", "-j", "1"])
        .output()
        .unwrap();
    let err = String::from_utf8_lossy(&o.stderr);
    assert!(!o.status.success() && err.contains(&format!("the cache folder {} cannot be written", cache.display())), "{err}");
}
