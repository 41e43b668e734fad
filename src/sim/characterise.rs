//! Plan, run, merge: the full sorted list of (cell, design point) jobs is
//! built first, the pool only runs them, and the records become CellResults.
use super::ngspice::JobLabel;
use super::pool::{Job, Pool, PoolStats};
use super::result::{from_records, CellResult};
use crate::cells::CellDef;
use crate::deck::{cell_deck, expected_records, Conditions, Grid, Kit, Netlist};
use crate::point::Coded;
use std::collections::BTreeMap;

#[derive(Clone, Debug)]
pub struct NamedPoint {
    pub name: String,
    pub point: Coded,
}

/// What every deck of a run shares.
#[derive(Clone, Debug)]
pub struct Setup {
    pub kit: Kit,
    pub cells: Vec<&'static CellDef>,
    pub netlists: BTreeMap<String, Netlist>,
    pub grids: BTreeMap<String, Grid>,
    pub cond: Conditions,
    /// The header's switching_power_split_model.
    pub split: bool,
}

impl Setup {
    pub fn deck(&self, cell: &CellDef, p: &NamedPoint) -> String {
        let title = format!("{} at {} {:?}", cell.name, p.name, p.point.0);
        cell_deck(&self.kit, cell, &self.netlists[cell.name], &p.point, &self.cond, &self.grids[cell.name], &title)
    }

    /// The jobs for every cell at every point, sorted.
    pub fn plan(&self, points: &[NamedPoint]) -> Vec<Job> {
        let mut jobs = Vec::new();
        for cell in &self.cells {
            for p in points {
                jobs.push(Job {
                    label: JobLabel { cell: cell.name.to_string(), part: "arcs+leakage".into(), point: p.name.clone() },
                    deck: self.deck(cell, p),
                    expected: expected_records(cell, &self.grids[cell.name]),
                });
            }
        }
        jobs.sort_by(|a, b| a.label.cmp(&b.label));
        jobs
    }

    /// Run the plan and build the results; every failure is reported, none
    /// gets a default.
    pub fn run(&self, pool: &Pool, points: &[NamedPoint]) -> Result<(Vec<CellResult>, PoolStats), Vec<String>> {
        let jobs = self.plan(points);
        let (results, stats) = pool.run(jobs).map_err(|e| vec![e])?;
        let by_name: BTreeMap<&str, &NamedPoint> = points.iter().map(|p| (p.name.as_str(), p)).collect();
        let mut out = Vec::new();
        let mut errors = Vec::new();
        for (label, r) in results {
            match r {
                Err(e) => errors.push(e.to_string()),
                Ok(recs) => {
                    let cell = self.cells.iter().find(|c| c.name == label.cell).expect("planned cell");
                    let p = by_name[label.point.as_str()];
                    match from_records(cell, &p.point, &self.cond, &self.grids[cell.name], self.split, &recs) {
                        Ok(c) => out.push(c),
                        Err(e) => errors.push(format!("{label}: {e}")),
                    }
                }
            }
        }
        if errors.is_empty() {
            Ok((out, stats))
        } else {
            Err(errors)
        }
    }
}
