//! The one-variable-pair fits after Tables 4 and 5 of "An Approach for
//! Reducing Leakage Current Variation due to Manufacturing Variability"
//! (the specification, item 3: "Also report the one-variable-pair fits that
//! follow the paper's Tables 4 and 5"), a product stage beside the
//! six-variable fit: `irsmith pairs` fits Eqs. (9) and (10)'s form on each
//! pair's 25 runs (design), checks each fit against direct runs at
//! off-grid points of its plane under the specification's held-out limits,
//! leaves a fit that misses out of the tables it would feed, compares each
//! with the six-variable model on the same plane (restrict), and writes
//! out/reports/pairs.json, pairs.txt, pairs.md and the contour maps.
pub mod contours;
pub mod design;
pub mod fit;
pub mod paper;
pub mod report;
pub mod responses;
pub mod restrict;

use crate::validate::compare::{judge, Item};
use crate::flow::{self, Paths};
use crate::sim::result::CellResult;
use design::{centred, check_points, grid_points, PAIRS};
use fit::{eval, fit_pair, NCOEF};
use responses::{responses, Kind};
use serde::{Deserialize, Serialize};

/// The result files of the pair runs (`irsmith characterise --set pairs`,
/// `--set pairs-check`).
pub const GRID_SET: &str = "pairs";
pub const CHECK_SET: &str = "pairs-check";

/// The direct check of one fit at its plane's check points.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DirectCheck {
    /// The check point of the largest error / allowed ratio.
    pub worst_point: String,
    pub predicted: f64,
    pub direct: f64,
    pub worst_error: f64,
    pub allowed: f64,
    pub ratio: f64,
    pub points: usize,
    pub pass: bool,
}

/// The six-variable model on the same plane (restrict::Restricted) and the
/// differences pair fit minus it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SixVariable {
    pub beta: [f64; NCOEF],
    pub se: [f64; NCOEF],
    pub how: String,
    pub diff: [f64; NCOEF],
    /// Coefficients whose sign differs where both fits are larger than
    /// their standard errors.
    pub sign_conflicts: Vec<String>,
}

/// One response's fit on one pair.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ResponseFit {
    pub pair: String,
    pub response: String,
    pub kind: Kind,
    /// The nominal run's value (s, J or A).
    pub nominal: f64,
    #[serde(flatten)]
    pub fit: fit::PairFit,
    pub check: DirectCheck,
    pub six_variable: SixVariable,
    /// The fit misses its direct check: left out of the tables.
    pub left_out: bool,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CellPairs {
    pub cell: String,
    /// The tables' reference point: indices and values (s, F).
    pub slew_index: usize,
    pub load_index: usize,
    pub slew: f64,
    pub load: f64,
    pub fits: Vec<ResponseFit>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PairsFile {
    /// The cells fitted: `all` or `ci` (crate::scope::Scope::pair_cells).
    pub sample: String,
    /// SHA-256 of model.json, whose six-variable fits are compared.
    pub model_sha256: String,
    pub cells: Vec<CellPairs>,
}

/// The pair fits as text, the product's report (the `pairs` gate reads it
/// and writes its own report apart, Paths::gate_report).
pub const PAIRS_TXT: &str = "pairs.txt";

pub fn pairs_path(paths: &Paths) -> Result<std::path::PathBuf, String> {
    paths.report("pairs.json")
}

/// The runs of `cell` at `points` among `runs`, in the points' order; a
/// point with no run is an error naming the set to run.
pub fn runs_at<'a>(runs: &'a [CellResult], cell: &str, points: &[(String, crate::point::Coded)], set: &str) -> Result<Vec<&'a CellResult>, String> {
    points
        .iter()
        .map(|(name, x)| {
            runs.iter()
                .find(|r| r.cell == cell && crate::doe::same_point(&r.point, x))
                .ok_or_else(|| format!("cell {cell}: no run at the pair point {name} {:?} in results/{set}.json (run `irsmith characterise --set {set} --cells {cell}`)", x.0))
        })
        .collect()
}

/// Judge a fit's predictions against direct runs at check points:
/// (point name, u, direct value) each.
pub fn direct_check(kind: Kind, nominal: f64, beta: &[f64; NCOEF], points: &[(String, [f64; 2], f64)]) -> Result<DirectCheck, String> {
    let items: Vec<Item> = points.iter().map(|(n, u, v)| Item::new(n.clone(), kind.value(eval(beta, *u), nominal), *v)).collect();
    let v = judge(&items, kind.limit())?;
    let worst = items.iter().find(|i| i.label == v.worst_label).expect("the worst is an item");
    Ok(DirectCheck { worst_point: v.worst_label.clone(), predicted: worst.value, direct: worst.reference, worst_error: v.worst_error, allowed: v.worst_allowed, ratio: v.worst_ratio, points: v.count, pass: v.pass() })
}

/// Fit every response of one cell on every pair, check and compare them.
pub fn cell_pairs(model: &crate::predict::model::CellModel, nominal: &CellResult, training: &[CellResult], grid_runs: &[CellResult], check_runs: &[CellResult]) -> Result<CellPairs, String> {
    let cell = nominal.cell.as_str();
    let r0 = responses(nominal)?;
    let (slew, load) = responses::reference_point(nominal)?;
    let first = &nominal.arcs[0].cell_rise;
    let (si, li) = responses::reference_index(&first.index_1, &first.index_2);
    let mut fits = Vec::new();
    for (p, (pname, _, _)) in PAIRS.iter().enumerate() {
        let gp = grid_points(p);
        let cp = check_points(p);
        let grid = runs_at(grid_runs, cell, &gp, GRID_SET)?;
        let checks = runs_at(check_runs, cell, &cp, CHECK_SET)?;
        let gr: Vec<Vec<responses::Response>> = grid.iter().map(|r| responses(r)).collect::<Result<_, _>>()?;
        let cr: Vec<Vec<responses::Response>> = checks.iter().map(|r| responses(r)).collect::<Result<_, _>>()?;
        let u: Vec<[f64; 2]> = gp.iter().map(|(_, x)| centred(p, x)).collect();
        for (k, resp) in r0.iter().enumerate() {
            let same = |v: &Vec<responses::Response>, at: &str| -> Result<f64, String> {
                let r = v.get(k).filter(|r| r.name == resp.name).ok_or_else(|| format!("cell {cell}: the run at {at} has no {} where the nominal run has it", resp.name))?;
                Ok(r.value)
            };
            let y: Vec<f64> = gr.iter().zip(&gp).map(|(v, (n, _))| same(v, n).map(|x| resp.kind.change(x, resp.value))).collect::<Result<_, _>>()?;
            let f = fit_pair(&u, &y).map_err(|e| format!("cell {cell} pair {pname} {}: {e}", resp.name))?;
            let pts: Vec<(String, [f64; 2], f64)> = cr.iter().zip(&cp).map(|(v, (n, x))| same(v, n).map(|d| (n.clone(), centred(p, x), d))).collect::<Result<_, _>>()?;
            let check = direct_check(resp.kind, resp.value, &f.beta, &pts).map_err(|e| format!("cell {cell} pair {pname} {}: {e}", resp.name))?;
            let six = restrict::restrict(model, training, &resp.name, resp.kind, p, (si, li))?;
            let mut diff = [0.0; NCOEF];
            for c in 0..NCOEF {
                diff[c] = f.beta[c] - six.beta[c];
            }
            let sign_conflicts = restrict::sign_conflicts(&f.beta, &f.se, &six).into_iter().map(String::from).collect();
            let left_out = !check.pass;
            fits.push(ResponseFit {
                pair: pname.to_string(),
                response: resp.name.clone(),
                kind: resp.kind,
                nominal: resp.value,
                fit: f,
                check,
                six_variable: SixVariable { beta: six.beta, se: six.se, how: six.how.into(), diff, sign_conflicts },
                left_out,
            });
        }
    }
    Ok(CellPairs { cell: cell.into(), slew_index: si, load_index: li, slew, load, fits })
}

/// `irsmith pairs`: the pair fits of the scope's pair cells from
/// results/{nominal,train,pairs,pairs-check}.json and model.json; writes
/// out/reports/pairs.json, pairs.txt and pairs.md and returns the file.
pub fn run(paths: &Paths, scope: crate::scope::Scope) -> Result<PairsFile, String> {
    let (model_file, model_sha) = flow::read_model_file(&paths.model())?;
    let nominal = flow::read_results(&paths.results("nominal"))?;
    let train = flow::read_results(&paths.results("train"))?;
    let grid = flow::read_results(&paths.results(GRID_SET))?;
    let check = flow::read_results(&paths.results(CHECK_SET))?;
    let mut cells = Vec::new();
    for def in scope.pair_cells()? {
        let m = model_file.cells.iter().find(|m| m.cell == def.name).ok_or_else(|| format!("model.json has no model of cell {} (the pair fits compare with it; run `irsmith fit --sample {}`)", def.name, scope.name()))?;
        let n = nominal.iter().find(|r| r.cell == def.name).ok_or_else(|| format!("results/nominal.json has no run of cell {}", def.name))?;
        let t: Vec<CellResult> = train.iter().filter(|r| r.cell == def.name).cloned().collect();
        cells.push(cell_pairs(m, n, &t, &grid, &check)?);
    }
    let file = PairsFile { sample: scope.name().into(), model_sha256: model_sha, cells };
    flow::write_atomic(&pairs_path(paths)?, &serde_json::to_string_pretty(&file).map_err(|e| e.to_string())?)?;
    flow::write_atomic(&paths.report(PAIRS_TXT)?, &report::text(&file))?;
    flow::write_atomic(&paths.report("pairs.md")?, &report::markdown(&file))?;
    // The pair fits' adjusted R^2 in the fit report, beside the others'.
    let fit_txt = paths.report("fit.txt")?;
    let fr = std::fs::read_to_string(&fit_txt).map_err(|e| format!("cannot read {}: {e} (run `irsmith fit` first)", fit_txt.display()))?;
    flow::write_atomic(&fit_txt, &report::with_r2_section(&fr, &report::r2_section(&file)?))?;
    for c in &file.cells {
        for p in 0..PAIRS.len() {
            let (name, svg) = contours::contour_map(c, p)?;
            flow::write_atomic(&paths.report(&name)?, &svg)?;
        }
    }
    Ok(file)
}

/// Read out/reports/pairs.json.
pub fn read_pairs(paths: &Paths) -> Result<PairsFile, String> {
    let p = pairs_path(paths)?;
    let t = std::fs::read_to_string(&p).map_err(|e| format!("cannot read {}: {e} (run `irsmith pairs`)", p.display()))?;
    serde_json::from_str(&t).map_err(|e| format!("{}: not a pair-fits file: {e}", p.display()))
}

/// Test support: a nand2_1 whose responses on every plane follow known
/// pair quadratics (exactly of the fit's form), its model (the fixture
/// model, every six-variable coefficient 0) and training runs.
#[cfg(test)]
pub mod fixtures {
    use super::*;
    use crate::validate::fixtures::models;
    use crate::point::Coded;
    use crate::predict::model::CellModel;

    /// The true coded coefficients per pair: delay (ps), energy (fJ),
    /// ln leakage; unequal beta_11 and beta_22 and a large beta_12, so a
    /// swap or a flipped sign moves the check points past the limits.
    pub const TRUTH: [[[f64; NCOEF]; 3]; 3] = [
        [[6.0, 4.0, 20.0, 1.0, 12.0], [3.0, -2.0, 15.0, 0.5, -9.0], [-1.5, 1.2, 0.9, 0.1, 0.8]],
        [[3.0, 5.0, -8.0, -0.5, 6.0], [1.0, 2.0, 7.0, 0.4, -5.0], [-0.6, -0.4, 0.5, 0.05, -0.5]],
        [[-2.0, -1.0, 4.0, 0.3, -7.0], [0.5, 1.5, -6.0, 0.2, 4.0], [0.3, 0.5, -0.4, 0.02, 0.6]],
    ];

    pub struct Case {
        pub model: CellModel,
        pub nominal: CellResult,
        pub training: Vec<CellResult>,
        pub grid: Vec<CellResult>,
        pub check: Vec<CellResult>,
    }

    /// The run at `x` from `nominal`: each plane's truth added at the
    /// reference point of every delay and energy table, and every leakage
    /// state's current times exp(truth).
    pub fn run_at(nominal: &CellResult, x: &Coded) -> CellResult {
        let mut r = nominal.clone();
        r.point = *x;
        for p in 0..3 {
            if !design::on_plane(p, x) {
                continue;
            }
            let u = centred(p, x);
            let first = &nominal.arcs[0].cell_rise;
            let (i, j) = responses::reference_index(&first.index_1, &first.index_2);
            for a in r.arcs.iter_mut() {
                a.cell_rise.values[i][j] += 1e-12 * eval(&TRUTH[p][0], u);
                a.cell_fall.values[i][j] += 0.5e-12 * eval(&TRUTH[p][0], u);
                a.rise_power.values[i][j] += 1e-15 * eval(&TRUTH[p][1], u);
                a.fall_power.values[i][j] -= 0.7e-15 * eval(&TRUTH[p][1], u);
            }
            for l in r.leakage.iter_mut() {
                l.current *= eval(&TRUTH[p][2], u).exp();
            }
        }
        r
    }

    /// The case, with the nominal run changed by `plant` first (e.g. a
    /// delay small enough that the 2 ps floor rules).
    pub fn case_with(plant: &dyn Fn(&mut CellResult)) -> Case {
        let mut model = models().into_iter().find(|m| m.cell == "nand2_1").unwrap();
        plant(&mut model.nominal);
        let nominal = model.nominal.clone();
        let training: Vec<CellResult> = crate::doe::design_points(&model.design).unwrap().iter().map(|(_, x)| model.predict(x)).collect();
        let grid = design::all_grid_points().iter().map(|(_, x)| run_at(&nominal, x)).collect();
        let check = design::all_check_points().iter().map(|(_, x)| run_at(&nominal, x)).collect();
        Case { model, nominal, training, grid, check }
    }

    pub fn case() -> Case {
        case_with(&|_| {})
    }

    pub fn file_of(c: &Case) -> PairsFile {
        let cp = cell_pairs(&c.model, &c.nominal, &c.training, &c.grid, &c.check).unwrap();
        PairsFile { sample: "ci".into(), model_sha256: "fixture".into(), cells: vec![cp] }
    }
}

#[cfg(test)]
mod tests {
    use super::fixtures::*;
    use super::*;

    #[test]
    fn the_fits_recover_the_planted_surfaces_and_pass_their_check() {
        let c = case();
        let f = file_of(&c);
        let cp = &f.cells[0];
        let n = responses(&c.nominal).unwrap().len();
        assert_eq!(cp.fits.len(), 3 * n);
        for fit in &cp.fits {
            let p = design::pair_index(&fit.pair).unwrap();
            assert!(fit.check.pass && !fit.left_out, "{} {}: {:?}", fit.pair, fit.response, fit.check);
            assert_eq!(fit.check.points, 6);
            if fit.response == "arc A when B cell_rise" {
                for k in 0..NCOEF {
                    assert!((fit.fit.beta[k] * 1e12 - TRUTH[p][0][k]).abs() < 1e-6, "{} {:?}", fit.pair, fit.fit.beta);
                }
            }
            if fit.response.starts_with("leakage when") {
                for k in 0..NCOEF {
                    assert!((fit.fit.beta[k] - TRUTH[p][2][k]).abs() < 1e-9, "{} {:?}", fit.pair, fit.fit.beta);
                }
            }
            // The fixture's six-variable model is flat: every difference is
            // the pair coefficient itself, and no sign is compared (its
            // standard errors are 0 and so are its coefficients).
            assert_eq!(fit.six_variable.diff, fit.fit.beta);
            assert!(fit.six_variable.sign_conflicts.is_empty());
        }
        // The mean delay: the mean of the planted arcs' changes.
        let md = cp.fits.iter().find(|f| f.pair == "Vth" && f.response == responses::MEAN_DELAY).unwrap();
        assert!((md.fit.beta[2] * 1e12 - 0.75 * TRUTH[0][0][2]).abs() < 1e-6, "{:?}", md.fit.beta);
        let text = report::text(&f);
        assert!(text.contains("cell nand2_1: reference point") && text.contains("pair fits: "));
        let md = report::markdown(&f);
        assert!(md.contains("| beta_11 |") && md.contains("paper Tox"));
    }

    #[test]
    fn the_worst_check_point_is_the_largest_ratio_in_either_order() {
        let u = [0.5, 0.5];
        let beta = [0.0; NCOEF];
        let a = ("a".to_string(), u, 10e-12 + 1.0e-12);
        let b = ("b".to_string(), u, 10e-12 + 1.5e-12);
        for pts in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let v = direct_check(Kind::Delay, 10e-12, &beta, &pts).unwrap();
            assert_eq!(v.worst_point, "b");
            assert!((v.ratio - 0.75).abs() < 1e-9 && v.pass);
        }
        assert!(direct_check(Kind::Delay, 10e-12, &beta, &[]).is_err());
    }
}
