//! The Liberty of the nominal run itself: each cell's characterised nominal
//! result (results/nominal.json) and a latch's nominal constraints
//! (results/constraints_nominal.json) written as `predict` writes them at
//! the nominal point, where the prediction is that run (anchored, see
//! predict::model) and nothing is left out. No model file and no training
//! set are read, so a copy of the project that changed what the nominal run
//! writes can reach the gates that read <out>/lib (entries, liberty) from
//! one nominal run.
use crate::cells;
use crate::deck::Kit;
use crate::flow::{constraints_path, read_results, write_atomic, Paths};
use crate::point::Coded;
use crate::sim::constraint::CellConstraints;
use std::path::{Path, PathBuf};

/// The nominal constraints of every latch in results/constraints_nominal.json;
/// a file that is missing or garbled is an error when a latch needs it.
fn nominal_constraints(paths: &Paths) -> Result<Vec<CellConstraints>, String> {
    let f = constraints_path(paths, "nominal");
    let t = std::fs::read_to_string(&f).map_err(|e| format!("cannot read {}: {e} (run `irsmith characterise --set nominal`)", f.display()))?;
    serde_json::from_str(&t).map_err(|e| format!("{}: {e}", f.display()))
}

/// Write one file per cell of the nominal run into `dir`; each passes the
/// power-pin checks before it is kept. Every cell of the cell set must be
/// in the run, and a latch must have its constraints at the nominal point.
pub fn write_nominal_library(paths: &Paths, kit: &str, dir: &Path) -> Result<Vec<PathBuf>, String> {
    let defs: Vec<&'static cells::CellDef> = cells::all().iter().collect();
    write_nominal_cells(paths, kit, &defs, dir, &|def, has_cons| {
        vec![
            format!("irsmith {}: Liberty of cell {} from its characterised nominal run (results/nominal.json{}), no model", env!("CARGO_PKG_VERSION"), def.name, if has_cons { ", results/constraints_nominal.json" } else { "" }),
            "point (coded): nominal".to_string(),
        ]
    })
}

/// The nominal Liberty of the cells `defs`, one file each, from their
/// nominal run (and a latch's nominal constraints), with the notes
/// `notes(cell, has constraints)` at the top of each file. A cell without
/// a nominal run, or a latch without its nominal constraints, is an error
/// naming the file and the command.
pub fn write_nominal_cells(paths: &Paths, kit: &str, defs: &[&'static cells::CellDef], dir: &Path, notes: &dyn Fn(&cells::CellDef, bool) -> Vec<String>) -> Result<Vec<PathBuf>, String> {
    let results = read_results(&paths.results("nominal"))?;
    let kit = Kit::locate(kit)?;
    let (_, header) = crate::liberty::read_library(&kit.liberty_tt).map_err(|e| e.to_string())?;
    let needs_constraints = defs.iter().any(|c| c.latch.is_some());
    let cons = if needs_constraints { nominal_constraints(paths)? } else { Vec::new() };
    let mut written = Vec::new();
    for def in defs {
        let r = results.iter().find(|r| r.cell == def.name).ok_or_else(|| format!("{}: no nominal result of cell {} (run `irsmith characterise --set nominal`)", paths.results("nominal").display(), def.name))?;
        if r.point != Coded::NOMINAL {
            return Err(format!("{}: cell {} was run at {:?}, not at the nominal point", paths.results("nominal").display(), def.name, r.point.0));
        }
        let c = match def.latch {
            None => None,
            Some(_) => Some(cons.iter().find(|c| c.cell == def.name && c.point == Coded::NOMINAL).ok_or_else(|| format!("{}: no constraints of cell {} at the nominal point", constraints_path(paths, "nominal").display(), def.name))?),
        };
        let name = crate::predict::liberty_out::library_name(def.name, &header, None)?;
        let area = def.area_um2(&kit)?;
        let lib = crate::predict::liberty_out::cell_library_with_constraints(&name, def, r, &header, Some(area), &[], c);
        let problems = crate::liberty::check_power_pins(&lib);
        if !problems.is_empty() {
            return Err(format!("cell {}: written Liberty fails the power-pin checks: {}", def.name, problems.join("; ")));
        }
        let p = dir.join(format!("{}.lib", def.name));
        write_atomic(&p, &format!("{}{lib}", crate::liberty::comment_block(&notes(def, c.is_some()))))?;
        written.push(p);
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Without a nominal run nothing is written, and the error says which
    /// file and how to make it.
    #[test]
    fn a_missing_nominal_run_writes_nothing() {
        let root = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let dir = std::env::temp_dir().join(format!("irsmith-nominal-lib-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&dir);
        let paths = Paths::new(&root, &dir.join("out"), &dir.join("cache"));
        let e = write_nominal_library(&paths, crate::deck::kit::DEFAULT_KIT, &paths.lib_dir()).unwrap_err();
        assert!(e.contains("nominal.json") && e.contains("irsmith characterise"), "{e}");
        assert!(!paths.lib_dir().exists());
        let _ = std::fs::remove_dir_all(&dir);
    }
}
