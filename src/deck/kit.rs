//! Locating the process kit under $PDK_ROOT. The kit is read in place; no
//! file of it is copied into the project.
use std::path::{Path, PathBuf};

#[derive(Clone, Debug)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
    /// libs.tech/combined/sky130.lib.spice: the combined model library.
    pub model_lib: PathBuf,
    /// The shipped sky130_fd_sc_hd tt Liberty (header, grid, comparison).
    pub liberty_tt: PathBuf,
    /// The shipped sky130_fd_sc_hd cell netlists (sizes to check against).
    pub cell_spice: PathBuf,
    /// The shipped sky130_fd_sc_hd LEF: each cell's footprint (MACRO SIZE),
    /// the area a Liberty cell is given (src/deck/lef.rs).
    pub lef: PathBuf,
}

pub const DEFAULT_KIT: &str = "sky130A";

impl Kit {
    /// Find kit `name` under `pdk_root` (normally $PDK_ROOT). Every file the
    /// project reads must exist; a missing one is an error that names it.
    pub fn locate_in(pdk_root: &Path, name: &str) -> Result<Kit, String> {
        if name.is_empty() || name.contains('/') || name.contains("..") {
            return Err(format!("kit name '{name}' is not a plain kit name"));
        }
        let root = pdk_root.join(name);
        let kit = Kit {
            name: name.to_string(),
            model_lib: root.join("libs.tech/combined/sky130.lib.spice"),
            liberty_tt: root.join("libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
            cell_spice: root.join("libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"),
            lef: root.join("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"),
            root,
        };
        if !kit.root.is_dir() {
            return Err(format!("kit '{name}' not found: no folder {} (PDK_ROOT={})", kit.root.display(), pdk_root.display()));
        }
        for f in [&kit.model_lib, &kit.liberty_tt, &kit.cell_spice, &kit.lef] {
            if !f.is_file() {
                return Err(format!("kit '{name}' is incomplete: missing {}", f.display()));
            }
        }
        Ok(kit)
    }

    /// Find kit `name` under $PDK_ROOT.
    pub fn locate(name: &str) -> Result<Kit, String> {
        let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set: it must point at the folder that holds sky130A".to_string())?;
        Kit::locate_in(Path::new(&root), name)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wrong_kit_name_is_a_clear_error() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must be set for the tests");
        let e = Kit::locate_in(Path::new(&root), "nokit").unwrap_err();
        assert!(e.contains("kit 'nokit' not found"), "{e}");
        assert!(Kit::locate_in(Path::new(&root), "../x").is_err());
    }

    #[test]
    fn sky130a_is_found_in_place() {
        let k = Kit::locate(DEFAULT_KIT).expect("sky130A under $PDK_ROOT");
        assert!(k.model_lib.ends_with("combined/sky130.lib.spice"));
        assert!(k.lef.ends_with("sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef") && k.lef.is_file());
    }

    /// A kit folder with every file but the LEF is incomplete, and the
    /// error names the LEF (a made-up folder with empty stand-in files).
    #[test]
    fn missing_lef_is_an_error_naming_it() {
        let d = std::env::temp_dir().join(format!("irsmith-kit-lef-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        let root = d.join("nokit");
        for f in ["libs.tech/combined/sky130.lib.spice", "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"] {
            std::fs::create_dir_all(root.join(f).parent().unwrap()).unwrap();
            std::fs::write(root.join(f), "").unwrap();
        }
        let e = Kit::locate_in(&d, "nokit").unwrap_err();
        assert!(e.contains("missing") && e.contains("sky130_fd_sc_hd.lef"), "{e}");
        let lef = root.join("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
        std::fs::create_dir_all(lef.parent().unwrap()).unwrap();
        std::fs::write(&lef, "").unwrap();
        assert!(Kit::locate_in(&d, "nokit").is_ok(), "with the LEF in place the kit is complete");
        std::fs::remove_dir_all(&d).unwrap();
    }
}
