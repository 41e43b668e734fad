//! dVth through delvto: an independent Id-Vg run must show the
//! constant-current Vth moving by the requested shift within 2 mV, with the
//! right sign, for both types, at the nominal geometry and at the corners of
//! the L and W ratio ranges. Needs ngspice and $PDK_ROOT/sky130A.
use irsmith::check::vth::{calibrate, idvg_job, measure_shifts, verdict, vths_from_records, Geometry, Shift, VthShift, VTH_SHIFT_TOL_V};
use irsmith::deck::netlist::Kind;
use irsmith::deck::vth::delvto_for;
use irsmith::deck::{Conditions, Kit};
use irsmith::sim::cache::Cache;
use irsmith::sim::pool::Pool;
use std::path::PathBuf;

/// The tt conditions from the kit's shipped header, read in place.
fn cond() -> Conditions {
    let kit = irsmith::deck::Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
    irsmith::sim::characterise::kit_conditions(&kit).expect("the kit's tt header")
}

/// A pool with a fresh cache and run folder of its own, so every run here
/// really runs ngspice.
fn pool(tag: &str) -> (Pool, PathBuf) {
    let dir = std::env::temp_dir().join(format!("irsmith-vth-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    let workers = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2);
    (Pool { workers, run_root: dir.join("run"), cache: Cache::new(dir.join("cache")), progress: false }, dir)
}

fn kit() -> Kit {
    Kit::locate(irsmith::deck::kit::DEFAULT_KIT).expect("sky130A under $PDK_ROOT")
}

/// The test's verdict over a set of measured shifts: every failure, named.
fn failures(shifts: &[VthShift]) -> Vec<String> {
    shifts
        .iter()
        .filter_map(|s| {
            verdict(s.requested, s.measured, VTH_SHIFT_TOL_V)
                .err()
                .map(|e| format!("{:?} at L ratio {} W ratio {}: {e}", s.kind, s.geometry.l_ratio, s.geometry.w_ratio))
        })
        .collect()
}

#[test]
fn requested_shift_is_met_within_2_mv_at_nominal_and_geometry_corners() {
    let (pool, dir) = pool("check");
    let geoms = Geometry::check_set();
    let shifts = measure_shifts(&kit(), &cond(), &pool, &geoms, &[-0.100, -0.050, 0.050, 0.100]).unwrap_or_else(|e| panic!("{e}"));
    assert_eq!(shifts.len(), 4 * 2 * geoms.len());
    for s in &shifts {
        eprintln!(
            "{:?} L ratio {:.2} W ratio {:.2}: requested {:+7.2} mV measured {:+8.3} mV error {:+.3} mV",
            s.kind,
            s.geometry.l_ratio,
            s.geometry.w_ratio,
            s.requested * 1e3,
            s.measured * 1e3,
            (s.measured - s.requested) * 1e3
        );
    }
    let bad = failures(&shifts);
    let _ = std::fs::remove_dir_all(&dir);
    assert!(bad.is_empty(), "Vth shifts outside {} mV:\n{}", VTH_SHIFT_TOL_V * 1e3, bad.join("\n"));
}

#[test]
fn a_mapping_with_the_wrong_sign_fails_the_verdict() {
    // Inline numbers first: a wrong-sign mapping moves Vth the other way.
    for kind in [Kind::N, Kind::P] {
        for r in [-0.1, -0.05, 0.05, 0.1] {
            let s = VthShift { kind, geometry: Geometry::NOMINAL, requested: r, measured: -r };
            assert_eq!(failures(&[s]).len(), 1, "{kind:?} {r}");
        }
    }
    // Just inside / just past 2 mV on each side, one failing among passing.
    let mk = |r: f64, m: f64| VthShift { kind: Kind::P, geometry: Geometry::NOMINAL, requested: r, measured: m };
    let t = VTH_SHIFT_TOL_V;
    assert!(failures(&[mk(0.1, 0.1 + 0.99 * t), mk(0.1, 0.1 - 0.99 * t), mk(-0.05, -0.05 + 0.99 * t), mk(-0.05, -0.05 - 0.99 * t)]).is_empty());
    for bad in [mk(0.1, 0.1 + 1.01 * t), mk(0.1, 0.1 - 1.01 * t), mk(-0.05, -0.05 + 1.01 * t), mk(-0.05, -0.05 - 1.01 * t)] {
        let set = [mk(0.05, 0.05), bad.clone(), mk(-0.1, -0.1)];
        assert_eq!(failures(&set).len(), 1, "{bad:?}");
    }

    // And in the simulator: the mapping's delvto with its sign flipped, per
    // type, is caught by the same verdict.
    let (pool, dir) = pool("wrongsign");
    let geoms = [Geometry::NOMINAL];
    let dv = 0.1;
    let models = irsmith::check::vth::idvg_models(&kit(), &cond()).unwrap();
    let jobs = vec![
        idvg_job(&models, &cond(), &geoms, Shift::Raw { n: 0.0, p: 0.0 }),
        idvg_job(&models, &cond(), &geoms, Shift::Raw { n: -delvto_for(Kind::N, dv), p: -delvto_for(Kind::P, dv) }),
    ];
    let (res, _) = pool.run(jobs).unwrap();
    let _ = std::fs::remove_dir_all(&dir);
    let v: Vec<_> = res.iter().map(|(l, r)| vths_from_records(&geoms, r.as_ref().unwrap_or_else(|e| panic!("{l}: {e}"))).unwrap()).collect();
    for kind in [Kind::N, Kind::P] {
        let measured = v[1][&(kind, 0)] - v[0][&(kind, 0)];
        let e = verdict(dv, measured, VTH_SHIFT_TOL_V).expect_err("a flipped delvto must fail");
        assert!(e.contains("wrong sign"), "{kind:?}: {e}");
    }
}

/// The mapping constants in src/deck/vth.rs are the calibration's: a fresh
/// calibration run (raw delvto, nominal and the four geometry corners) must
/// give a mapping within 0.1 mV of theirs over the +-100 mV range.
#[test]
fn mapping_constants_reproduce_from_a_calibration_run() {
    let (pool, dir) = pool("cal");
    let geoms = Geometry::check_set();
    let delvtos: Vec<f64> = (-7..=7).filter(|k| *k != 0).map(|k| k as f64 * 0.020).collect();
    let cal = calibrate(&kit(), &cond(), &pool, &geoms, &delvtos).unwrap_or_else(|e| panic!("{e}"));
    let _ = std::fs::remove_dir_all(&dir);
    let mut bad = Vec::new();
    for c in &cal {
        eprintln!("calibration {:?}: |delvto| = {:.5} * dVth + {:.5} * dVth^2", c.kind, c.a1, c.a2);
        for (g, d, s) in &c.rows {
            eprintln!("  L ratio {:.2} W ratio {:.2}: |delvto| {:+.0} mV -> |Vth| shift {:+.3} mV", g.l_ratio, g.w_ratio, d * 1e3, s * 1e3);
        }
        for k in -10..=10 {
            let dv = k as f64 * 0.010;
            let fitted = c.a1 * dv + c.a2 * dv * dv;
            let ours = delvto_for(c.kind, dv).abs() * dv.signum();
            if (fitted - ours).abs() >= 1e-4 {
                bad.push(format!("{:?} at {dv:+.2} V: fitted |delvto| {fitted:.6} V, mapping {ours:.6} V", c.kind));
            }
        }
    }
    assert!(bad.is_empty(), "the mapping in src/deck/vth.rs is not the calibration's:\n{}", bad.join("\n"));
}
