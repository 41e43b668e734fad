//! The dVth check: an Id-Vg run of one nfet_01v8 and one pfet_01v8 per
//! geometry shows how far the constant-current Vth moves for a requested
//! shift, with delvto applied exactly as the cell deck applies it
//! (src/deck/vth.rs `delvto_block`). Also the calibration run that the
//! mapping constants there come from.
use crate::deck::netlist::{Device, Kind, Netlist, NFET, PFET};
use crate::deck::template::{fill, DELVTO};
use crate::deck::vth::delvto_block;
use crate::deck::{num, Conditions, Kit, Models};
use crate::point::Physical;
use crate::sim::ngspice::JobLabel;
use crate::sim::pool::{Job, Pool};
use crate::sim::Records;
use std::collections::BTreeMap;

pub const IDVG: &str = include_str!("../../decks/check_idvg.sp");

/// The project's own limit on |measured - requested| Vth shift (not the
/// specification's): 2 mV is 2 % of the largest shift and 4 % of the
/// half-range points, far inside what a wrong gain or sign would give.
pub const VTH_SHIFT_TOL_V: f64 = 0.002;

/// Nominal widths and length (um), as the cells' fingers are drawn.
pub const W_NOM_N: f64 = 0.65;
pub const W_NOM_P: f64 = 1.0;
pub const L_NOM: f64 = 0.15;
/// |Vds| of the Id-Vg run: low enough that DIBL barely enters.
pub const VDS: f64 = 0.05;
/// Constant-current criterion: |Id| = 100 nA * W/L.
pub const I_PER_SQUARE: f64 = 100e-9;
/// Gate sweep step; the crossing is interpolated linearly between points,
/// which on a 0.5 mV step is exact to far below a microvolt.
pub const SWEEP_STEP: f64 = 0.5e-3;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Geometry {
    pub l_ratio: f64,
    pub w_ratio: f64,
}

impl Geometry {
    pub const NOMINAL: Geometry = Geometry { l_ratio: 1.0, w_ratio: 1.0 };

    /// Nominal and the four corners of L ratio 1.00..1.10 x W ratio
    /// 0.90..1.10 (the design space of src/point.rs).
    pub fn check_set() -> Vec<Geometry> {
        use crate::point::{L_RATIO_MAX, L_RATIO_MIN, W_RATIO_MAX, W_RATIO_MIN};
        let mut v = vec![Geometry::NOMINAL];
        for l_ratio in [L_RATIO_MIN, L_RATIO_MAX] {
            for w_ratio in [W_RATIO_MIN, W_RATIO_MAX] {
                v.push(Geometry { l_ratio, w_ratio });
            }
        }
        v
    }

    pub fn w(&self, kind: Kind) -> f64 {
        self.w_ratio
            * match kind {
                Kind::N => W_NOM_N,
                Kind::P => W_NOM_P,
            }
    }

    pub fn l(&self) -> f64 {
        self.l_ratio * L_NOM
    }

    /// |Id| at which Vth is read (A).
    pub fn i_crit(&self, kind: Kind) -> f64 {
        I_PER_SQUARE * self.w(kind) / self.l()
    }
}

/// How a deck sets delvto.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Shift {
    /// A requested |Vth| shift (V) through the project's mapping, as the
    /// cell deck does it.
    Requested(f64),
    /// Raw signed delvto values (V) added to every NMOS and PMOS: the
    /// calibration run, which must not go through the mapping it calibrates.
    Raw { n: f64, p: f64 },
}

fn kind_tag(k: Kind) -> &'static str {
    match k {
        Kind::N => "n",
        Kind::P => "p",
    }
}

/// The Id-Vg netlist: device k of each type has drain d{n,p}{k}.
fn idvg_netlist(geoms: &[Geometry]) -> Netlist {
    let mut devices = Vec::new();
    let mut ports = Vec::new();
    for (k, g) in geoms.iter().enumerate() {
        for kind in [Kind::N, Kind::P] {
            let t = kind_tag(kind);
            let (model, gate) = match kind {
                Kind::N => (NFET, "gn"),
                Kind::P => (PFET, "gp"),
            };
            let drain = format!("d{t}{k}");
            ports.push(drain.clone());
            devices.push(Device {
                name: format!("X{}{k}", t.to_uppercase()),
                nodes: [drain, gate.into(), "0".into(), "0".into()],
                model: model.into(),
                kind,
                w: g.w(kind),
                l: g.l(),
            });
        }
    }
    ports.push("gn".into());
    ports.push("gp".into());
    Netlist { name: "idvg".into(), ports, comments: vec![], devices }
}

/// The Id-Vg deck for `geoms` at one shift.
/// The model subset the Id-Vg decks load: nfet_01v8 and pfet_01v8.
pub fn idvg_models(kit: &Kit, cond: &Conditions) -> Result<Models, String> {
    let devices = [NFET.to_string(), PFET.to_string()].into_iter().collect();
    Models::subset(kit, &cond.corner, &devices, &|_| "the Id-Vg deck".to_string())
}

pub fn idvg_deck(models: &Models, cond: &Conditions, geoms: &[Geometry], shift: Shift) -> String {
    let net = idvg_netlist(geoms);
    let delvto = match shift {
        Shift::Requested(dv) => {
            let p = Physical { dvth_p: dv, dvth_n: dv, l_ratio_p: 1.0, l_ratio_n: 1.0, w_ratio_p: 1.0, w_ratio_n: 1.0 };
            delvto_block(&net, &p)
        }
        Shift::Raw { n, p } => net
            .devices
            .iter()
            .enumerate()
            .map(|(k, d)| {
                let s = if d.kind == Kind::N { n } else { p };
                fill(DELVTO, &[("K", k.to_string()), ("INST", "xdut".to_string()), ("DEV", d.name.to_lowercase()), ("MODEL", d.model.clone()), ("SHIFT", num(s))])
            })
            .collect(),
    };
    let mut drains = String::new();
    let mut meas = String::new();
    for (k, g) in geoms.iter().enumerate() {
        for kind in [Kind::N, Kind::P] {
            let t = kind_tag(kind);
            let i = g.i_crit(kind);
            // i(v) is the current into the source's + node: an NMOS drain at
            // +Vds draws it out (negative), a PMOS drain at -Vds pushes it in.
            let (vd, target) = match kind {
                Kind::N => (VDS, -i),
                Kind::P => (-VDS, i),
            };
            drains.push_str(&format!("vd{t}{k} d{t}{k} 0 {}\n", num(vd)));
            meas.push_str(&format!(
                "meas dc vt{t}{k} when i(vd{t}{k})={}\necho IRS vth.{t}.{k} $&vt{t}{k}\n",
                num(target)
            ));
        }
    }
    let title = format!("{shift:?}, geometries (L ratio, W ratio) {:?}", geoms.iter().map(|g| (g.l_ratio, g.w_ratio)).collect::<Vec<_>>());
    fill(
        IDVG,
        &[
            ("TITLE", title),
            ("MODELS", models.deck_lines()),
            ("TEMP", format!("{}", cond.temp_c)),
            ("NETLIST", net.text()),
            ("DUT_PORTS", net.ports.join(" ")),
            ("SUBCKT", net.name.clone()),
            ("DRAIN_SOURCES", drains.trim_end().to_string()),
            ("DELVTO", delvto),
            ("VDD", num(cond.vdd)),
            ("STEP", num(SWEEP_STEP)),
            ("MEASURES", meas.trim_end().to_string()),
        ],
    )
}

fn expected(geoms: &[Geometry]) -> Vec<String> {
    (0..geoms.len()).flat_map(|k| [format!("vth.n.{k}"), format!("vth.p.{k}")]).collect()
}

fn shift_name(shift: Shift) -> String {
    match shift {
        Shift::Requested(dv) => format!("dvth {:+.1} mV", dv * 1e3),
        Shift::Raw { n, p } => format!("raw delvto N {:+.1} mV P {:+.1} mV", n * 1e3, p * 1e3),
    }
}

pub fn idvg_job(models: &Models, cond: &Conditions, geoms: &[Geometry], shift: Shift) -> Job {
    Job {
        label: JobLabel { cell: "idvg".into(), part: shift_name(shift), point: format!("{} geometries", geoms.len()) },
        deck: idvg_deck(models, cond, geoms, shift),
        expected: expected(geoms),
        staged: vec![(crate::deck::models::STAGED_NAME.to_string(), models.text.clone())],
    }
}

/// |Vth| per (type, geometry index) from one deck's records.
pub fn vths_from_records(geoms: &[Geometry], r: &Records) -> Result<BTreeMap<(Kind, usize), f64>, String> {
    let mut out = BTreeMap::new();
    for k in 0..geoms.len() {
        for kind in [Kind::N, Kind::P] {
            let name = format!("vth.{}.{k}", kind_tag(kind));
            let v = *r.get(&name).ok_or_else(|| format!("Id-Vg record {name} missing"))?;
            // The sweep variable is v(gn): Vgs(N) = v, Vgs(P) = -v; both give |Vgs|.
            if !(v.is_finite() && v > 0.0) {
                return Err(format!("Id-Vg record {name} = {v}: no constant-current crossing inside 0..VDD"));
            }
            out.insert((kind, k), v);
        }
    }
    Ok(out)
}

fn run_shifts(kit: &Kit, cond: &Conditions, pool: &Pool, geoms: &[Geometry], shifts: &[Shift]) -> Result<Vec<BTreeMap<(Kind, usize), f64>>, String> {
    let models = idvg_models(kit, cond)?;
    let jobs: Vec<Job> = shifts.iter().map(|s| idvg_job(&models, cond, geoms, *s)).collect();
    let labels: Vec<JobLabel> = jobs.iter().map(|j| j.label.clone()).collect();
    let (results, _) = pool.run(jobs)?;
    let by: BTreeMap<JobLabel, _> = results.into_iter().collect();
    labels
        .iter()
        .map(|l| match &by[l] {
            Ok(r) => vths_from_records(geoms, r).map_err(|e| format!("{l}: {e}")),
            Err(e) => Err(e.to_string()),
        })
        .collect()
}

#[derive(Clone, Debug, PartialEq)]
pub struct VthShift {
    pub kind: Kind,
    pub geometry: Geometry,
    /// Requested |Vth| shift (V).
    pub requested: f64,
    /// Measured constant-current |Vth| shift (V).
    pub measured: f64,
}

/// The measured |Vth| shift per type and geometry for each requested shift
/// (each against a run at zero shift).
pub fn measure_shifts(kit: &Kit, cond: &Conditions, pool: &Pool, geoms: &[Geometry], requested: &[f64]) -> Result<Vec<VthShift>, String> {
    let mut shifts = vec![Shift::Requested(0.0)];
    shifts.extend(requested.iter().map(|d| Shift::Requested(*d)));
    let v = run_shifts(kit, cond, pool, geoms, &shifts)?;
    let mut out = Vec::new();
    for (s, dv) in requested.iter().enumerate() {
        for kind in [Kind::N, Kind::P] {
            for (k, g) in geoms.iter().enumerate() {
                out.push(VthShift { kind, geometry: *g, requested: *dv, measured: v[s + 1][&(kind, k)] - v[0][&(kind, k)] });
            }
        }
    }
    Ok(out)
}

/// The verdict on one shift: the sign of a non-zero request must be kept and
/// |measured - requested| must be at most `tol`.
pub fn verdict(requested: f64, measured: f64, tol: f64) -> Result<(), String> {
    if !(requested.is_finite() && measured.is_finite()) {
        return Err(format!("requested {requested} V, measured {measured} V: not a number"));
    }
    if requested != 0.0 && measured.signum() != requested.signum() {
        return Err(format!(
            "requested {:+.2} mV, measured {:+.2} mV: wrong sign",
            requested * 1e3,
            measured * 1e3
        ));
    }
    let err = measured - requested;
    if err.abs() > tol {
        return Err(format!(
            "requested {:+.2} mV, measured {:+.2} mV: error {:+.3} mV is past {:.1} mV",
            requested * 1e3,
            measured * 1e3,
            err * 1e3,
            tol * 1e3
        ));
    }
    Ok(())
}

/// One calibration fit: |delvto| = a1 * s + a2 * s^2 for a |Vth| shift s.
#[derive(Clone, Debug, PartialEq)]
pub struct Calibration {
    pub kind: Kind,
    pub a1: f64,
    pub a2: f64,
    /// (geometry, |delvto| applied in the raising sense, measured shift).
    pub rows: Vec<(Geometry, f64, f64)>,
}

/// Least-squares fit of d = a1 s + a2 s^2 (no constant: no shift, no delvto).
pub fn fit_quadratic(rows: &[(f64, f64)]) -> Result<(f64, f64), String> {
    let (mut s2, mut s3, mut s4, mut ds, mut ds2) = (0.0, 0.0, 0.0, 0.0, 0.0);
    for (s, d) in rows {
        s2 += s * s;
        s3 += s * s * s;
        s4 += s * s * s * s;
        ds += d * s;
        ds2 += d * s * s;
    }
    let det = s2 * s4 - s3 * s3;
    if rows.len() < 2 || !(det.abs() > 0.0) || !det.is_finite() {
        return Err(format!("calibration fit needs at least two distinct non-zero shifts ({} rows)", rows.len()));
    }
    Ok(((ds * s4 - ds2 * s3) / det, (s2 * ds2 - s3 * ds) / det))
}

/// Calibration run: raw delvto magnitudes `delvtos` (V, each raising |Vth|
/// when positive) on every geometry, fitted per type over all geometries
/// together.
pub fn calibrate(kit: &Kit, cond: &Conditions, pool: &Pool, geoms: &[Geometry], delvtos: &[f64]) -> Result<Vec<Calibration>, String> {
    let mut shifts = vec![Shift::Raw { n: 0.0, p: 0.0 }];
    shifts.extend(delvtos.iter().map(|d| Shift::Raw { n: *d, p: -*d }));
    let v = run_shifts(kit, cond, pool, geoms, &shifts)?;
    let mut out = Vec::new();
    for kind in [Kind::N, Kind::P] {
        let mut rows = Vec::new();
        for (s, d) in delvtos.iter().enumerate() {
            for (k, g) in geoms.iter().enumerate() {
                rows.push((*g, *d, v[s + 1][&(kind, k)] - v[0][&(kind, k)]));
            }
        }
        let pts: Vec<(f64, f64)> = rows.iter().map(|(_, d, s)| (*s, *d)).collect();
        let (a1, a2) = fit_quadratic(&pts)?;
        out.push(Calibration { kind, a1, a2, rows });
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::deck::vth::delvto_for;

    #[test]
    fn verdict_limits_on_each_side() {
        let t = VTH_SHIFT_TOL_V;
        for r in [-0.1, -0.05, 0.05, 0.1] {
            assert!(verdict(r, r + 0.999 * t, t).is_ok(), "just inside above at {r}");
            assert!(verdict(r, r - 0.999 * t, t).is_ok(), "just inside below at {r}");
            assert!(verdict(r, r + 1.001 * t, t).is_err(), "just past above at {r}");
            assert!(verdict(r, r - 1.001 * t, t).is_err(), "just past below at {r}");
        }
    }

    #[test]
    fn wrong_sign_and_garbage_fail() {
        let e = verdict(0.1, -0.1, VTH_SHIFT_TOL_V).unwrap_err();
        assert!(e.contains("wrong sign"), "{e}");
        // Wrong sign within the magnitude limit still fails (tiny request).
        assert!(verdict(0.001, -0.0005, VTH_SHIFT_TOL_V).unwrap_err().contains("wrong sign"));
        assert!(verdict(-0.001, 0.0005, VTH_SHIFT_TOL_V).unwrap_err().contains("wrong sign"));
        assert!(verdict(0.1, f64::NAN, VTH_SHIFT_TOL_V).is_err());
        assert!(verdict(f64::INFINITY, 0.1, VTH_SHIFT_TOL_V).is_err());
    }

    #[test]
    fn fit_recovers_a_quadratic() {
        let rows: Vec<(f64, f64)> = [-0.1, -0.05, 0.02, 0.07, 0.1].iter().map(|s| (*s, 1.09 * s - 0.11 * s * s)).collect();
        let (a1, a2) = fit_quadratic(&rows).unwrap();
        assert!((a1 - 1.09).abs() < 1e-9 && (a2 + 0.11).abs() < 1e-9, "{a1} {a2}");
        assert!(fit_quadratic(&[(0.1, 0.11)]).is_err());
        assert!(fit_quadratic(&[]).is_err());
    }

    /// The tt conditions from the kit's shipped header, read in place.
    fn cond() -> Conditions {
        let kit = crate::deck::Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
        crate::sim::characterise::kit_conditions(&kit).expect("the kit's tt header")
    }

    fn models() -> Models {
        Models { text: "* none\n".into(), digest: "0".into(), note: "test".into() }
    }

    #[test]
    fn deck_applies_the_mapping_to_every_device() {
        let g = Geometry::check_set();
        assert_eq!(g.len(), 5);
        let d = idvg_deck(&models(), &cond(), &g, Shift::Requested(0.1));
        // Ten devices, each with the cell deck's read-and-add lines.
        assert_eq!(d.matches("alter @m.xdut.").count(), 10);
        assert!(d.contains(&format!("@m.xdut.xn0.msky130_fd_pr__nfet_01v8[delvto] + ({})", num(delvto_for(Kind::N, 0.1)))));
        assert!(d.contains(&format!("@m.xdut.xp4.msky130_fd_pr__pfet_01v8[delvto] + ({})", num(delvto_for(Kind::P, 0.1)))));
        // Geometry: the L 1.10 x W 1.10 corner and its criterion current.
        assert!(d.contains("XN4 dn4 gn 0 0 sky130_fd_pr__nfet_01v8 w=0.715 l=0.165"));
        assert!(d.contains(&format!("when i(vdn4)={}", num(-100e-9 * 0.715 / 0.165))));
        assert!(d.contains(&format!("when i(vdp4)={}", num(100e-9 * 1.1 / 0.165))));
        let raw = idvg_deck(&models(), &cond(), &g, Shift::Raw { n: 0.03, p: -0.03 });
        assert!(raw.contains(&format!("msky130_fd_pr__pfet_01v8[delvto] + ({})", num(-0.03))));
    }

    #[test]
    fn missing_or_garbled_records_are_errors() {
        let g = [Geometry::NOMINAL];
        let mut r = Records::new();
        r.insert("vth.n.0".into(), 0.69);
        assert!(vths_from_records(&g, &r).unwrap_err().contains("vth.p.0 missing"));
        r.insert("vth.p.0".into(), -0.2);
        assert!(vths_from_records(&g, &r).unwrap_err().contains("no constant-current crossing"));
        r.insert("vth.p.0".into(), 0.77);
        let v = vths_from_records(&g, &r).unwrap();
        assert_eq!(v[&(Kind::P, 0)], 0.77);
    }
}
