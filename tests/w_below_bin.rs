//! nfet_01v8 and pfet_01v8 have no model bin below W = 0.42 um at L = 0.15
//! um, which is why dlxtp_1 draws the devices the kit draws at 0.42 um (and
//! its special_nfet_01v8 at 0.36 um) at 0.47 um: 0.47 x 0.90 = 0.423 um
//! keeps the design's W ratio range (0.90 to 1.10) inside the bins. The
//! latch's leakage deck (one operating point, about a second) at W ratio
//! 0.90 of both types runs with the committed netlist, and fails with a
//! clear error and no value when the netlist draws those devices at the
//! kit's 0.42 um (0.378 um at W ratio 0.90). Needs ngspice and
//! $PDK_ROOT/sky130A.
use irsmith::cells;
use irsmith::deck::{expected_leakage_records, latch_leakage_deck, Kit, Netlist};
use irsmith::point::Coded;
use irsmith::sim::ngspice::{run_deck, JobLabel};
use std::path::Path;

fn run(netlist: &Netlist, tag: &str) -> Result<irsmith::sim::records::Records, String> {
    let kit = Kit::locate(irsmith::deck::kit::DEFAULT_KIT).expect("sky130A under $PDK_ROOT");
    let cond = irsmith::sim::characterise::kit_conditions(&kit).expect("the kit's tt header");
    let cell = cells::find("dlxtp_1").unwrap();
    // W ratio 0.90 on both types (coded -1), the rest nominal.
    let point = Coded([0.0, 0.0, -1.0, -1.0, -1.0, -1.0]);
    let p = point.to_physical();
    assert!((p.w_ratio_n - 0.90).abs() < 1e-12 && (p.w_ratio_p - 0.90).abs() < 1e-12);
    let models = irsmith::sim::characterise::models_for(&kit, "tt", std::iter::once(netlist)).map_err(|e| format!("models: {e}"))?;
    let deck = latch_leakage_deck(&models, cell, netlist, &point, &cond, "dlxtp_1 at W ratio 0.90");
    let dir = std::env::temp_dir().join(format!("irsmith-wbin-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    let label = JobLabel { cell: "dlxtp_1".into(), part: "leakage".into(), point: "W ratio 0.90".into() };
    let staged = vec![(irsmith::deck::models::STAGED_NAME.to_string(), models.text.clone())];
    let r = run_deck(&label, &deck, &staged, &dir, &expected_leakage_records(cell, netlist)).map_err(|e| e.to_string());
    let _ = std::fs::remove_dir_all(&dir);
    r
}

#[test]
fn dlxtp_1_at_w_ratio_0_90_runs_and_the_kit_widths_would_not() {
    let cell = cells::find("dlxtp_1").unwrap();
    let ours = Netlist::read(&cell.netlist_path(Path::new(env!("CARGO_MANIFEST_DIR")))).unwrap();
    assert_eq!(cell.min_width, Some(0.47));
    assert!(ours.devices.iter().all(|d| d.w >= 0.47), "every device at 0.47 um or wider");
    let recs = run(&ours, "ours").unwrap_or_else(|e| panic!("the committed netlist at W ratio 0.90 must run: {e}"));
    assert!(recs["leak.s0"] > 0.0);
    // The kit's widths: its 0.42 um devices (and 0.36 um specials, which
    // nfet_01v8 cannot take even at W ratio 1.00) at 0.42 um.
    let text = std::fs::read_to_string(cell.netlist_path(Path::new(env!("CARGO_MANIFEST_DIR")))).unwrap().replace("w=0.47", "w=0.42");
    let kitlike = Netlist::parse(&text, "dlxtp_1 at the kit's 0.42 um").unwrap();
    let e = run(&kitlike, "kit").expect_err("W = 0.378 um has no model bin");
    assert!(e.contains("could not find a valid modelname"), "the error names the cause: {e}");
    assert!(e.contains("dlxtp_1"), "the error names the cell: {e}");
}
