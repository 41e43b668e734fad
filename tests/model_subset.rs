//! The kit model subset (src/deck/models.rs) against the kit's whole
//! combined library: inv_4 at the nominal point and at one corner of the
//! design space, every measured value within 1e-6 relative (or 1e-18
//! absolute); a device the subset cannot hold is an error naming it; the
//! cache key follows the models' text. Needs ngspice and $PDK_ROOT/sky130A.
use irsmith::cells;
use irsmith::deck::{Kit, Models, Netlist};
use irsmith::point::Coded;
use irsmith::sim::cache::Cache;
use irsmith::sim::characterise::{models_for, NamedPoint, Setup};
use irsmith::sim::pool::Pool;
use std::path::{Path, PathBuf};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    Kit::locate(irsmith::deck::kit::DEFAULT_KIT).expect("sky130A under $PDK_ROOT")
}

fn scratch(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("irsmith-subset-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    d
}

/// Every record of the same decks run through the subset and through the
/// kit's `.lib`, at the nominal point and at the corner with every variable
/// at +1 (dVth +100 mV, L ratio 1.10, W ratio 1.10).
#[test]
fn subset_and_full_library_give_the_same_values() {
    let cell = cells::find("inv_4").unwrap();
    let (sub, _, _) = Setup::from_kit(kit(), root(), vec![cell]).unwrap();
    let mut full = sub.clone();
    full.models = Models::full_library(&kit(), "tt").unwrap();
    assert_ne!(sub.models.digest, full.models.digest);
    assert!(sub.models.text.len() < 2_000_000 && sub.models.text.contains(".subckt  sky130_fd_pr__pfet_01v8 "));
    let points = [
        NamedPoint { name: "nominal".into(), point: Coded::NOMINAL },
        NamedPoint { name: "all+1".into(), point: Coded([1.0; 6]) },
    ];
    let d = scratch("same");
    let pool = |tag: &str| Pool { workers: 2, run_root: d.join(tag), cache: Cache::new(d.join(format!("cache-{tag}"))), progress: false };
    let jobs_sub = sub.plan(&points);
    let jobs_full = full.plan(&points);
    assert!(jobs_sub[0].deck.contains(".include \"models.spice\"") && jobs_full[0].deck.contains(".include \"models.spice\""));
    assert!(full.staged()[0].1.starts_with(".lib \""));
    let (a, _) = pool("sub").run(jobs_sub).unwrap();
    let (b, _) = pool("full").run(jobs_full).unwrap();
    let mut compared = 0;
    for ((la, ra), (lb, rb)) in a.iter().zip(&b) {
        assert_eq!(la, lb);
        let (ra, rb) = (ra.as_ref().unwrap(), rb.as_ref().unwrap());
        assert_eq!(ra.keys().collect::<Vec<_>>(), rb.keys().collect::<Vec<_>>(), "{la}");
        for (k, va) in ra {
            let vb = rb[k];
            let ok = (va - vb).abs() <= 1e-6 * vb.abs() || (va - vb).abs() <= 1e-18;
            assert!(ok, "{la} {k}: subset {va:e} vs full library {vb:e}");
            compared += 1;
        }
    }
    // inv_4: 2 states x (2 + 8 devices x 6) + 49 grid points x 12 quantities, at two points.
    assert_eq!(compared, 2 * (2 * (2 + 8 * 6) + 49 * 12), "records compared");
    let _ = std::fs::remove_dir_all(&d);
}

/// A netlist whose device the subset cannot hold fails before any run, with
/// an error that names the device and the netlist that uses it.
#[test]
fn a_device_outside_the_subset_is_named() {
    let text = std::fs::read_to_string(root().join("cells/inv_4.spice")).unwrap();
    let odd = text.replacen("X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ", "X2 VPWR A Y VPB sky130_fd_pr__special_pfet_nokit ", 1);
    assert_ne!(odd, text);
    let n = Netlist::parse(&odd, "inv_4 with an unknown PMOS").unwrap();
    let e = models_for(&kit(), "tt", std::iter::once(&n)).unwrap_err();
    assert!(e.contains("sky130_fd_pr__special_pfet_nokit (used by inv_4 X2)"), "{e}");
    // A real kit device defined outside the section's subcircuit files.
    let special = text.replacen("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__special_nfet_01v8", 1);
    let n = Netlist::parse(&special, "inv_4 with a special NMOS").unwrap();
    let e = models_for(&kit(), "tt", std::iter::once(&n)).unwrap_err();
    assert!(e.contains("sky130_fd_pr__special_nfet_01v8 (used by inv_4 X0)"), "{e}");
}

fn copy_tree(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for e in std::fs::read_dir(from).unwrap().flatten() {
        let p = e.path();
        if p.is_dir() {
            copy_tree(&p, &to.join(e.file_name()));
        } else {
            std::fs::copy(&p, to.join(e.file_name())).unwrap();
        }
    }
}

/// Copy the kit's combined model library (read in place everywhere else)
/// into a temporary folder: the copy gives the same cache keys as the kit;
/// one model parameter changed in the copy gives new keys.
#[test]
fn cache_key_follows_one_model_parameter() {
    let k = kit();
    let combined = k.model_lib.parent().unwrap().to_path_buf();
    let d = scratch("key");
    let copy_root = d.join("kitcopy");
    let copy_combined = copy_root.join("libs.tech/combined");
    copy_tree(&combined, &copy_combined);
    let copied = Kit { name: k.name.clone(), root: copy_root.clone(), model_lib: copy_combined.join("sky130.lib.spice"), liberty_tt: k.liberty_tt.clone(), cell_spice: k.cell_spice.clone(), lef: k.lef.clone() };
    let cell = cells::find("inv_4").unwrap();
    let keys = |kit: Kit| -> Vec<String> {
        let (s, _, _) = Setup::from_kit(kit, root(), vec![cell]).unwrap();
        s.plan(&[NamedPoint { name: "nominal".into(), point: Coded::NOMINAL }])
            .iter()
            .map(|j| irsmith::sim::cache::cache_key(&j.deck, &j.staged, "ngspice-test"))
            .collect()
    };
    let original = keys(k.clone());
    assert_eq!(keys(copied.clone()), original, "the same models at another place give the same key");
    // One parameter of the NMOS model changed in the copy.
    let f = copy_combined.join("continuous/models_fet.spice");
    let t = std::fs::read_to_string(&f).unwrap();
    let changed = t.replacen("ngcon = 1 vth0 = 0.5190093", "ngcon = 1 vth0 = 0.5190094", 1);
    assert_ne!(changed, t, "the parameter to change is in the copy");
    std::fs::write(&f, changed).unwrap();
    assert_ne!(keys(copied), original, "one model parameter changed gives a new key");
    let _ = std::fs::remove_dir_all(&d);
}

/// The kit gate's hvt copy (built from an inline netlist): the subset
/// holds sky130_fd_pr__pfet_01v8_hvt and the NMOS, and not pfet_01v8, which
/// no device of the copy uses any more.
#[test]
fn subset_of_an_hvt_copy_holds_the_hvt_pmos() {
    use irsmith::deck::netlist::{PFET, PFET_HVT};
    let inv = "* inline\n.subckt inv A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n.ends inv\n";
    let n = Netlist::parse(inv, "inline").unwrap().with_model(PFET, PFET_HVT).unwrap();
    let m = models_for(&kit(), "tt", [&n].into_iter()).unwrap();
    assert!(m.text.contains(".subckt  sky130_fd_pr__pfet_01v8_hvt ") || m.text.contains(".subckt sky130_fd_pr__pfet_01v8_hvt "), "no hvt subcircuit in the subset");
    assert!(m.text.contains("sky130_fd_pr__nfet_01v8 "));
    assert!(!m.text.contains(".subckt  sky130_fd_pr__pfet_01v8 ") && !m.text.contains(".subckt sky130_fd_pr__pfet_01v8 "), "pfet_01v8 is not asked for");
}
