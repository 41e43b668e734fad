//! The responses a pair fit is made of, read from one run of a cell at the
//! reference point of its tables.
//!
//! The reference point is the middle of each table's axes (index_1 and
//! index_2 at len / 2: with the kit's 7 x 7 grid, its fourth slew and
//! fourth load). The paper's delay is an inverter's two-stage delay; a
//! cell's is each arc's cell_rise and cell_fall there, and, for the
//! contour maps, their mean over the cell's arcs.
//!
//! - delay: cell_rise, cell_fall of every arc, and "mean delay", in s;
//!   the fit is of the change from the nominal run (Eq. (10));
//! - energy: rise_power, fall_power of every arc (internal energy per
//!   transition), in J, the change from nominal;
//! - leakage: the current of every `when` state and the mean over the
//!   states (cell_leakage_power / VDD), in A; the fit is of
//!   ln(I / I0) (Eq. (9)).
use crate::sim::result::CellResult;
use crate::limits::{DELAY_LIMIT, ENERGY_LIMIT, LEAKAGE_LIMIT};
use crate::validate::compare::Limit;
use serde::{Deserialize, Serialize};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Delay,
    Energy,
    Leakage,
}

impl Kind {
    /// The specification's held-out limit the direct check uses ("Proof":
    /// delay 5 % or 2 ps, internal energy 5 % or 1 fJ, leakage 5 % or 1 pA
    /// per state).
    pub fn limit(self) -> Limit {
        match self {
            Kind::Delay => DELAY_LIMIT,
            Kind::Energy => ENERGY_LIMIT,
            Kind::Leakage => LEAKAGE_LIMIT,
        }
    }
    /// The SI unit of a value.
    pub fn unit(self) -> &'static str {
        match self {
            Kind::Delay => "s",
            Kind::Energy => "J",
            Kind::Leakage => "A",
        }
    }
    /// The fitted change from the nominal value `v0`.
    pub fn change(self, v: f64, v0: f64) -> f64 {
        match self {
            Kind::Delay | Kind::Energy => v - v0,
            Kind::Leakage => (v / v0).ln(),
        }
    }
    /// The value a fitted change gives.
    pub fn value(self, change: f64, v0: f64) -> f64 {
        match self {
            Kind::Delay | Kind::Energy => v0 + change,
            Kind::Leakage => v0 * change.exp(),
        }
    }
}

/// One response at one run.
#[derive(Clone, Debug, PartialEq)]
pub struct Response {
    /// "arc A when B cell_fall", "mean delay", "leakage when A&B",
    /// "cell_leakage_power".
    pub name: String,
    pub kind: Kind,
    pub value: f64,
}

pub const MEAN_DELAY: &str = "mean delay";
pub const CELL_LEAKAGE: &str = "cell_leakage_power";

/// The reference point of a table: the middle of each axis.
pub fn reference_index(index_1: &[f64], index_2: &[f64]) -> (usize, usize) {
    (index_1.len() / 2, index_2.len() / 2)
}

/// Every response of a run, in a fixed order: per arc (the run's order)
/// cell_rise, cell_fall, rise_power, fall_power; the mean delay; per state
/// its leakage; the cell's mean leakage. A table whose grid differs from
/// the first arc's, or a leakage current that is not positive, is an error.
pub fn responses(r: &CellResult) -> Result<Vec<Response>, String> {
    let first = r.arcs.first().ok_or_else(|| format!("cell {}: no arc in its run at {:?}", r.cell, r.point.0))?;
    let grid = (&first.cell_rise.index_1, &first.cell_rise.index_2);
    let (i, j) = reference_index(grid.0, grid.1);
    let mut out = Vec::new();
    let mut delays = Vec::new();
    for a in &r.arcs {
        for (table, kind) in [("cell_rise", Kind::Delay), ("cell_fall", Kind::Delay), ("rise_power", Kind::Energy), ("fall_power", Kind::Energy)] {
            let t = a.table(table).expect("a Liberty table name");
            if (&t.index_1, &t.index_2) != grid {
                return Err(format!("cell {} arc {} {table}: its grid is not the first arc's, so the reference point differs", r.cell, a.label()));
            }
            let v = t.values[i][j];
            if kind == Kind::Delay {
                delays.push(v);
            }
            out.push(Response { name: format!("arc {} {table}", a.label()), kind, value: v });
        }
    }
    out.push(Response { name: MEAN_DELAY.into(), kind: Kind::Delay, value: delays.iter().sum::<f64>() / delays.len() as f64 });
    if r.leakage.is_empty() {
        return Err(format!("cell {}: no leakage state in its run at {:?}", r.cell, r.point.0));
    }
    for l in &r.leakage {
        if !(l.current > 0.0) {
            return Err(format!("cell {} leakage when {}: current {:e} A at {:?} is not positive, so ln(I/I0) has no value", r.cell, l.when, l.current, r.point.0));
        }
        out.push(Response { name: format!("leakage when {}", l.when), kind: Kind::Leakage, value: l.current });
    }
    out.push(Response { name: CELL_LEAKAGE.into(), kind: Kind::Leakage, value: r.cell_leakage_power() / r.vdd });
    Ok(out)
}

/// The slew and load of the reference point (s, F), from a run's first arc.
pub fn reference_point(r: &CellResult) -> Result<(f64, f64), String> {
    let a = r.arcs.first().ok_or_else(|| format!("cell {}: no arc", r.cell))?;
    let (i, j) = reference_index(&a.cell_rise.index_1, &a.cell_rise.index_2);
    Ok((a.cell_rise.index_1[i], a.cell_rise.index_2[j]))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn changes_and_values_are_inverse() {
        for k in [Kind::Delay, Kind::Energy, Kind::Leakage] {
            let v0 = 3e-12;
            let v = 4.5e-12;
            assert!((k.value(k.change(v, v0), v0) - v).abs() < 1e-24);
        }
        assert!((Kind::Leakage.change(2.0, 1.0) - 2f64.ln()).abs() < 1e-15);
        assert_eq!(reference_index(&[0.0; 7], &[0.0; 7]), (3, 3));
        assert_eq!(reference_index(&[0.0; 6], &[0.0; 5]), (3, 2));
    }

    #[test]
    fn a_run_gives_its_responses_in_order() {
        let def = crate::cells::find("nand2_1").unwrap();
        let r = crate::validate::fixtures::synthetic_cell(def);
        let v = responses(&r).unwrap();
        let arcs = r.arcs.len();
        assert_eq!(v.len(), 4 * arcs + 1 + r.leakage.len() + 1);
        assert_eq!(v[0].name, format!("arc {} cell_rise", r.arcs[0].label()));
        let (i, j) = reference_index(&r.arcs[0].cell_rise.index_1, &r.arcs[0].cell_rise.index_2);
        assert_eq!(v[1].value, r.arcs[0].cell_fall.values[i][j]);
        assert_eq!(v[3].kind, Kind::Energy);
        let mean = v.iter().find(|x| x.name == MEAN_DELAY).unwrap();
        let delays: Vec<f64> = v.iter().filter(|x| x.kind == Kind::Delay && x.name != MEAN_DELAY).map(|x| x.value).collect();
        assert_eq!(delays.len(), 2 * arcs);
        assert!((mean.value - delays.iter().sum::<f64>() / delays.len() as f64).abs() < 1e-24);
        assert_eq!(v.last().unwrap().value, r.cell_leakage_power() / r.vdd);
        let mut bad = r.clone();
        bad.leakage[0].current = 0.0;
        assert!(responses(&bad).unwrap_err().contains("not positive"));
    }
}
