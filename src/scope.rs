//! Which cells a run models: every cell of cells/ (`make`, the main job),
//! or the CI sample (`make test`), which SPEC.md's section "The CI sample"
//! states with its rule. The other cells of a CI run are characterised at
//! the nominal point only: the nominal library holds every cell, so the
//! netlists, kit, entries, liberty, synth and path gates still see all of
//! them, while the surrogate's sets (training, held-out, dVth pair corners)
//! and the gates that judge them run on the sample.
use crate::limits::CI_MINUTES;
use serde::{Deserialize, Serialize};

/// The cells CI runs through every set. The rule (SPEC.md, "The CI
/// sample", written before it was applied): every cell that a planted
/// fault judged by the held-out or corner gate names (inv_4: the energy
/// unit and the timing sense; nand2_1: the negated cross term and the
/// power swap; xnor2_1: the specification's power swap on the xnor2 arc),
/// and with them every entry type a combinational cell's library writes
/// (leakage per state, timing of both senses, output internal_power, pin
/// capacitance, input-pin power: nand2_1's holding vectors; positive-unate
/// arcs: xnor2_1). The latch is not in it: its surrogate (cell decks and
/// constraint searches at its training, held-out and corner points) does
/// not fit CI's budget beside the others (reports/irsmith.md, "CI
/// budget"); `make` runs it.
pub const CI_SAMPLE: [&str; 3] = ["inv_4", "nand2_1", "xnor2_1"];

/// The cells whose pair fits (crate::pairs) CI runs: nand2_1, the 2-input
/// NAND of the paper's Section 6 and a cell of the CI sample (its
/// six-variable model is there to compare with), about 3 CPU-s a deck, so
/// its 73 grid runs and 18 check points take a few minutes of one core
/// (SPEC.md, "The CI sample"). `make` fits every cell.
pub const CI_PAIR_CELLS: [&str; 1] = ["nand2_1"];

#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Scope {
    /// Every cell of cells/.
    All,
    /// The CI sample.
    Ci,
}

impl Scope {
    pub fn parse(s: &str) -> Result<Scope, String> {
        match s {
            "all" => Ok(Scope::All),
            "ci" => Ok(Scope::Ci),
            other => Err(format!("unknown sample '{other}' (all: every cell of cells/; ci: the CI sample, {}, for CI's budget of {CI_MINUTES} minutes)", CI_SAMPLE.join(", "))),
        }
    }
    pub fn name(self) -> &'static str {
        match self {
            Scope::All => "all",
            Scope::Ci => "ci",
        }
    }
    /// The cells modelled under this scope, in name order (as cells::all()).
    pub fn cells(self) -> Result<Vec<&'static crate::cells::CellDef>, String> {
        let all = crate::cells::all();
        match self {
            Scope::All => Ok(all.iter().collect()),
            Scope::Ci => {
                for n in CI_SAMPLE {
                    if crate::cells::find(n).is_none() {
                        return Err(format!("the CI sample names cell {n}, which cells/ does not describe"));
                    }
                }
                Ok(all.iter().filter(|c| CI_SAMPLE.contains(&c.name)).collect())
            }
        }
    }
    /// The cells whose pair fits this scope runs, in name order: every
    /// cell, or CI_PAIR_CELLS (each must be in the CI sample: its model is
    /// compared with).
    pub fn pair_cells(self) -> Result<Vec<&'static crate::cells::CellDef>, String> {
        match self {
            Scope::All => self.cells(),
            Scope::Ci => {
                let m = self.cells()?;
                for n in CI_PAIR_CELLS {
                    if !m.iter().any(|c| c.name == n) {
                        return Err(format!("the CI pair-fit cell {n} is not in the CI sample ({})", CI_SAMPLE.join(", ")));
                    }
                }
                Ok(m.into_iter().filter(|c| CI_PAIR_CELLS.contains(&c.name)).collect())
            }
        }
    }
    /// The names of the cells of cells/ this scope does not model.
    pub fn nominal_only(self) -> Result<Vec<&'static str>, String> {
        let m = self.cells()?;
        Ok(crate::cells::all().iter().map(|c| c.name).filter(|n| !m.iter().any(|c| c.name == *n)).collect())
    }
    /// The model's cells must be exactly this scope's: a model that lacks
    /// one (or holds another) would leave a cell unjudged without a word.
    pub fn check_model_cells(self, model_cells: &[String]) -> Result<(), String> {
        let want: Vec<&str> = self.cells()?.iter().map(|c| c.name).collect();
        let mut have: Vec<&str> = model_cells.iter().map(|s| s.as_str()).collect();
        have.sort_unstable();
        let mut w = want.clone();
        w.sort_unstable();
        if have != w {
            return Err(format!("the model holds cells {} but its sample '{}' is cells {}", have.join(", "), self.name(), w.join(", ")));
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_sample_is_known_cells_and_all_is_every_cell() {
        let ci: Vec<&str> = Scope::Ci.cells().unwrap().iter().map(|c| c.name).collect();
        assert_eq!(ci, CI_SAMPLE);
        assert_eq!(Scope::All.cells().unwrap().len(), crate::cells::all().len());
        assert!(Scope::All.nominal_only().unwrap().is_empty());
        let rest = Scope::Ci.nominal_only().unwrap();
        assert_eq!(rest.len() + CI_SAMPLE.len(), crate::cells::all().len());
        assert!(rest.contains(&"dlxtp_1") && !rest.contains(&"inv_4"));
        assert_eq!(Scope::parse("ci").unwrap(), Scope::Ci);
        assert_eq!(Scope::parse("all").unwrap(), Scope::All);
        assert!(Scope::parse("nokit").unwrap_err().contains("unknown sample 'nokit'"));
    }

    /// A model with a cell too few, a cell too many, or the other scope's
    /// cells fails, naming both lists; the exact list in any order passes.
    #[test]
    fn a_model_must_hold_exactly_its_scopes_cells() {
        let s = |v: &[&str]| v.iter().map(|x| x.to_string()).collect::<Vec<_>>();
        assert!(Scope::Ci.check_model_cells(&s(&["xnor2_1", "inv_4", "nand2_1"])).is_ok());
        let e = Scope::Ci.check_model_cells(&s(&["inv_4", "nand2_1"])).unwrap_err();
        assert!(e.contains("holds cells inv_4, nand2_1") && e.contains("sample 'ci'"), "{e}");
        assert!(Scope::Ci.check_model_cells(&s(&["inv_4", "nand2_1", "xnor2_1", "nand3_1"])).is_err());
        let all: Vec<String> = crate::cells::all().iter().map(|c| c.name.to_string()).collect();
        assert!(Scope::All.check_model_cells(&all).is_ok());
        assert!(Scope::All.check_model_cells(&s(&CI_SAMPLE)).is_err());
        assert!(Scope::Ci.check_model_cells(&all).is_err());
    }
}
