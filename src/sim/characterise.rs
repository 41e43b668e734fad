//! Plan, run, merge: the full sorted list of (cell, design point) jobs is
//! built first, the pool only runs them, and the records become CellResults.
use super::ngspice::JobLabel;
use super::pool::{Job, Pool, PoolStats};
use super::result::{from_records, CellResult};
use crate::cells::CellDef;
use crate::deck::{cell_deck, expected_leakage_records, expected_records, expected_transient_records, latch_leakage_deck, Conditions, Grid, Kit, Models, Netlist};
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
    /// The device models every deck loads (the kit's subset for the corner).
    pub models: Models,
}

impl Setup {
    pub fn deck(&self, cell: &CellDef, p: &NamedPoint) -> String {
        // The title names the cell only: the deck text (and so the cache
        // key) is a function of what is simulated, not of the point's name
        // or the set it came from.
        let title = cell.name.to_string();
        cell_deck(&self.models, cell, &self.netlists[cell.name], &p.point, &self.cond, &self.grids[cell.name], &title)
    }

    /// The files every job stages beside its deck: the models.
    pub fn staged(&self) -> Vec<(String, std::sync::Arc<str>)> {
        vec![(crate::deck::models::STAGED_NAME.to_string(), self.models.text.clone())]
    }

    /// A latch's leakage deck at one point (one instance per state).
    pub fn leakage_deck(&self, cell: &CellDef, p: &NamedPoint) -> String {
        latch_leakage_deck(&self.models, cell, &self.netlists[cell.name], &p.point, &self.cond, cell.name)
    }

    /// The jobs for every cell at every point, sorted: one deck per cell and
    /// point, and for a latch a second one for its leakage states.
    pub fn plan(&self, points: &[NamedPoint]) -> Vec<Job> {
        self.plan_cells(&|_| points.to_vec())
    }

    /// The jobs for every cell at its own points (`points_of`), sorted.
    pub fn plan_cells(&self, points_of: &dyn Fn(&CellDef) -> Vec<NamedPoint>) -> Vec<Job> {
        let mut jobs = Vec::new();
        for cell in &self.cells {
            for p in &points_of(cell) {
                let (netlist, grid) = (&self.netlists[cell.name], &self.grids[cell.name]);
                if cell.latch.is_some() {
                    jobs.push(Job {
                        label: JobLabel { cell: cell.name.to_string(), part: "arcs".into(), point: p.name.clone() },
                        deck: self.deck(cell, p),
                        expected: expected_transient_records(cell, grid),
                        staged: self.staged(),
                    });
                    jobs.push(Job {
                        label: JobLabel { cell: cell.name.to_string(), part: "leakage".into(), point: p.name.clone() },
                        deck: self.leakage_deck(cell, p),
                        expected: expected_leakage_records(cell, netlist),
                        staged: self.staged(),
                    });
                } else {
                    jobs.push(Job {
                        label: JobLabel { cell: cell.name.to_string(), part: "arcs+leakage".into(), point: p.name.clone() },
                        deck: self.deck(cell, p),
                        expected: expected_records(cell, netlist, grid),
                        staged: self.staged(),
                    });
                }
            }
        }
        jobs.sort_by(|a, b| a.label.cmp(&b.label));
        jobs
    }

    /// Run the plan and build the results; every failure is reported, none
    /// gets a default.
    pub fn run(&self, pool: &Pool, points: &[NamedPoint]) -> Result<(Vec<CellResult>, PoolStats), Vec<String>> {
        self.run_cells(pool, &|_| points.to_vec())
    }

    /// Run every cell at its own points (`points_of`: a cell's training
    /// design is its own) and build the results.
    pub fn run_cells(&self, pool: &Pool, points_of: &dyn Fn(&CellDef) -> Vec<NamedPoint>) -> Result<(Vec<CellResult>, PoolStats), Vec<String>> {
        let jobs = self.plan_cells(points_of);
        let (results, stats) = pool.run(jobs).map_err(|e| vec![e])?;
        let cell_points: BTreeMap<&str, Vec<NamedPoint>> = self.cells.iter().map(|c| (c.name, points_of(c))).collect();
        let mut out = Vec::new();
        let mut errors = Vec::new();
        // Merge the records of every deck of one (cell, point): a latch has
        // two; a failed deck fails its (cell, point).
        let mut merged: BTreeMap<(String, String), Result<crate::sim::records::Records, ()>> = BTreeMap::new();
        for (label, r) in results {
            let key = (label.cell.clone(), label.point.clone());
            match r {
                Err(e) => {
                    errors.push(e.to_string());
                    merged.insert(key, Err(()));
                }
                Ok(recs) => {
                    if let Ok(m) = merged.entry(key).or_insert_with(|| Ok(Default::default())) {
                        m.extend(recs);
                    }
                }
            }
        }
        for ((cell_name, point), recs) in merged {
            let Ok(recs) = recs else { continue };
            let cell = self.cells.iter().find(|c| c.name == cell_name).expect("planned cell");
            let p = cell_points[cell.name].iter().find(|p| p.name == point).expect("planned point");
            match from_records(cell, &self.netlists[cell.name], &p.point, &self.cond, &self.grids[cell.name], self.split, &recs) {
                Ok(c) => out.push(c),
                Err(e) => errors.push(format!("cell {cell_name} / point {point}: {e}")),
            }
        }
        if errors.is_empty() {
            Ok((out, stats))
        } else {
            Err(errors)
        }
    }
}

/// Conditions of the run from the shipped Liberty header: the corner's
/// voltage and temperature, the delay and slew thresholds and the derate.
pub fn conditions_from_header(h: &crate::liberty::Header, corner: &str) -> Conditions {
    Conditions {
        vdd: h.nom_voltage,
        temp_c: h.nom_temperature,
        corner: corner.to_string(),
        input_threshold_pct_rise: h.input_threshold_pct_rise,
        input_threshold_pct_fall: h.input_threshold_pct_fall,
        output_threshold_pct_rise: h.output_threshold_pct_rise,
        output_threshold_pct_fall: h.output_threshold_pct_fall,
        slew_lower_pct_rise: h.slew_lower_threshold_pct_rise,
        slew_upper_pct_rise: h.slew_upper_threshold_pct_rise,
        slew_lower_pct_fall: h.slew_lower_threshold_pct_fall,
        slew_upper_pct_fall: h.slew_upper_threshold_pct_fall,
        slew_derate: h.slew_derate_from_library,
    }
}

impl Setup {
    /// Everything from the kit, read in place: header, each cell's own grid
    /// (the kit counterpart's index_1/index_2), our netlists, and the model
    /// subset of the devices they instantiate. Any netlist is taken: the
    /// comparison of sizes with the kit cell is the netlists gate's, for
    /// the committed cells.
    pub fn from_kit(kit: Kit, root: &std::path::Path, cells: Vec<&'static CellDef>) -> Result<(Setup, crate::liberty::Header, crate::liberty::Group), String> {
        let mut netlists = BTreeMap::new();
        for c in &cells {
            let n = Netlist::read(&c.netlist_path(root))?;
            if n.name != c.name {
                return Err(format!("{}: .subckt is named {}, expected {}", c.netlist_path(root).display(), n.name, c.name));
            }
            netlists.insert(c.name.to_string(), n);
        }
        Setup::from_kit_netlists(kit, cells, netlists)
    }

    /// As `from_kit`, with netlists given (by cell name) instead of read
    /// from cells/: the kit gate's copies built at run time.
    pub fn from_kit_netlists(kit: Kit, cells: Vec<&'static CellDef>, netlists: BTreeMap<String, Netlist>) -> Result<(Setup, crate::liberty::Header, crate::liberty::Group), String> {
        let (lib, header) = crate::liberty::read_library(&kit.liberty_tt).map_err(|e| e.to_string())?;
        let cond = conditions_from_header(&header, "tt");
        let mut grids = BTreeMap::new();
        for c in &cells {
            let n = netlists.get(c.name).ok_or_else(|| format!("no netlist for cell {}", c.name))?;
            if n.name != c.name {
                return Err(format!("netlist of cell {}: .subckt is named {}, expected {}", c.name, n.name, c.name));
            }
            // The deck wires the subcircuit by the description's pin order.
            if n.ports.iter().map(|p| p.as_str()).ne(c.ports.iter().copied()) {
                return Err(format!("netlist of cell {}: .subckt pins {:?} are not the description's pins in order {:?} ({})", c.name, n.ports, c.ports, c.source.display()));
            }
            // Before anything is simulated: the netlist's switch-level output
            // for every input vector is the described function's.
            let wrong = crate::deck::switch::check_function_where(n, &c.inputs, c.output, &|v: &[bool]| c.transparent(v));
            if !wrong.is_empty() {
                return Err(format!("netlist of cell {}: at switch level it is not the function {} of its description: {}", c.name, c.function, wrong.join("; ")));
            }
            let (s, l) = crate::liberty::cell_grid(&lib, c.kit_name).map_err(|e| e.to_string())?;
            grids.insert(c.name.to_string(), Grid { slews: s, loads: l });
        }
        let models = models_for(&kit, &cond.corner, netlists.values())?;
        Ok((Setup { kit, cells, netlists, grids, cond, split: header.switching_power_split_model, models }, header, lib))
    }
}

/// The model subset for every device model the netlists instantiate; a
/// device the subset cannot hold is an error naming it and its netlist.
pub fn models_for<'a>(kit: &Kit, corner: &str, netlists: impl Iterator<Item = &'a Netlist>) -> Result<Models, String> {
    let mut users: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for n in netlists {
        for d in &n.devices {
            let u = users.entry(d.model.clone()).or_default();
            let who = format!("{} {}", n.name, d.name);
            if !u.contains(&who) {
                u.push(who);
            }
        }
    }
    let devices = users.keys().cloned().collect();
    Models::subset(kit, corner, &devices, &|d| users.get(d).map(|u| u.join(", ")).unwrap_or_default())
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A netlist whose pins are in another order than its description's is
    /// an error naming both (the deck wires the subcircuit by position).
    #[test]
    fn pins_out_of_the_descriptions_order_are_an_error() {
        let kit = Kit::locate("sky130A").expect("sky130A under $PDK_ROOT");
        let cell = crate::cells::find("nand2_1").unwrap();
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let n = Netlist::read(&cell.netlist_path(root)).unwrap();
        let mut swapped = n.clone();
        swapped.ports.swap(0, 1);
        let e = Setup::from_kit_netlists(kit.clone(), vec![cell], [(cell.name.to_string(), swapped)].into_iter().collect()).err().unwrap();
        assert!(e.contains(".subckt pins") && e.contains("nand2_1.toml"), "{e}");
        assert!(Setup::from_kit_netlists(kit.clone(), vec![cell], [(cell.name.to_string(), n.clone())].into_iter().collect()).is_ok());
        // The two PMOS gates swapped onto one input: Y = !(A & B) no more.
        let mut wrong = n.clone();
        for d in wrong.devices.iter_mut() {
            if d.nodes[1] == "B" && d.kind == crate::deck::netlist::Kind::P {
                d.nodes[1] = "A".into();
            }
        }
        let e = Setup::from_kit_netlists(kit, vec![cell], [(cell.name.to_string(), wrong)].into_iter().collect()).err().unwrap();
        assert!(e.contains("not the function (!A) | (!B)") && e.contains("A=1 B=0"), "{e}");
    }
}

/// The tt conditions read from the kit's shipped header (tests and checks
/// that need a Conditions without a whole Setup).
pub fn kit_conditions(kit: &Kit) -> Result<Conditions, String> {
    let (_, h) = crate::liberty::read_library(&kit.liberty_tt).map_err(|e| e.to_string())?;
    Ok(conditions_from_header(&h, "tt"))
}
