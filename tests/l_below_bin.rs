//! The kit's nfet_01v8/pfet_01v8 have no model bin below L = 0.15 um, which
//! is why the L ratio range is 1.00..1.10. A deck at L ratio 0.90 (L = 0.135
//! um) must fail through `run_deck` with an error that names the deck and the
//! cause, and give no value. Needs ngspice and $PDK_ROOT/sky130A.
use irsmith::cells;
use irsmith::check::vth::{idvg_job, Geometry, Shift};
use irsmith::deck::{cell_deck, expected_records, Conditions, Grid, Kit, Models, Netlist};
use std::sync::Arc;
use irsmith::point::Coded;
use irsmith::sim::ngspice::{run_deck, JobLabel};
use std::path::{Path, PathBuf};

/// The tt conditions from the kit's shipped header, read in place.
fn cond() -> Conditions {
    let kit = irsmith::deck::Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
    irsmith::sim::characterise::kit_conditions(&kit).expect("the kit's tt header")
}

fn run_dir(tag: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("irsmith-lbin-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    d
}

fn assert_fails_naming_deck_and_cause(label: &JobLabel, deck: &str, staged: &[(String, Arc<str>)], expected: &[String], tag: &str) {
    let dir = run_dir(tag);
    let r = run_deck(label, deck, staged, &dir, expected);
    let e = match r {
        Ok(recs) => panic!("a deck at L = 0.135 um gave values: {recs:?}"),
        Err(e) => e,
    };
    let text = e.to_string();
    eprintln!("{text}");
    let deck_path = dir.join("deck.sp");
    assert_eq!(e.deck, deck_path);
    assert!(text.contains(&deck_path.display().to_string()), "error does not name the deck:\n{text}");
    assert!(text.contains("could not find a valid modelname"), "error does not name the cause:\n{text}");
    assert!(text.contains(&label.cell), "error does not name the cell:\n{text}");
    let _ = std::fs::remove_dir_all(&dir);
}

#[test]
fn cell_deck_at_l_ratio_0_90_fails_with_a_clear_error() {
    let kit = Kit::locate(irsmith::deck::kit::DEFAULT_KIT).expect("sky130A under $PDK_ROOT");
    let cell = cells::find("inv_4").unwrap();
    let netlist = Netlist::read(&cell.netlist_path(Path::new(env!("CARGO_MANIFEST_DIR")))).unwrap();
    // Coded L = -3 on both types is L ratio 0.90, outside the design range.
    let point = Coded([0.0, 0.0, -3.0, -3.0, 0.0, 0.0]);
    let p = point.to_physical();
    assert!((p.l_ratio_n - 0.90).abs() < 1e-12 && (p.l_ratio_p - 0.90).abs() < 1e-12);
    let grid = Grid { slews: vec![0.1e-9], loads: vec![1e-15] };
    let models = irsmith::sim::characterise::models_for(&kit, "tt", std::iter::once(&netlist)).unwrap();
    let deck = cell_deck(&models, cell, &netlist, &point, &cond(), &grid, "inv_4 at L ratio 0.90");
    assert!(deck.contains("l=0.135"), "the deck must really carry L = 0.135 um");
    let label = JobLabel { cell: "inv_4".into(), part: "arcs+leakage".into(), point: "L ratio 0.90".into() };
    let staged = vec![(irsmith::deck::models::STAGED_NAME.to_string(), models.text.clone())];
    assert_fails_naming_deck_and_cause(&label, &deck, &staged, &expected_records(cell, &netlist, &grid), "cell");
}

#[test]
fn idvg_deck_at_l_ratio_0_90_fails_with_a_clear_error() {
    let kit = Kit::locate(irsmith::deck::kit::DEFAULT_KIT).expect("sky130A under $PDK_ROOT");
    let models: Models = irsmith::check::vth::idvg_models(&kit, &cond()).unwrap();
    let job = idvg_job(&models, &cond(), &[Geometry { l_ratio: 0.9, w_ratio: 1.0 }], Shift::Requested(0.0));
    assert!(job.deck.contains("l=0.135"));
    assert_fails_naming_deck_and_cause(&job.label, &job.deck, &job.staged, &job.expected, "idvg");
}
