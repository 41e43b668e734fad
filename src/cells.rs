//! The cell set: our own netlists (cells/*.spice) and what Liberty says of
//! each. The kit counterpart supplies the sizes to check against and the
//! tables to compare with, read at run time.
use std::path::{Path, PathBuf};

#[derive(Clone, Debug)]
pub struct CellDef {
    /// Our subcircuit and Liberty cell name.
    pub name: &'static str,
    /// The shipped sky130_fd_sc_hd cell it is sized like.
    pub kit_name: &'static str,
    /// Subcircuit pins in netlist order.
    pub ports: &'static [&'static str],
    pub inputs: &'static [&'static str],
    pub output: &'static str,
    /// Liberty function of the output.
    pub function: &'static str,
}

pub const PG_PINS: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];

pub const CELLS: &[CellDef] = &[
    CellDef {
        name: "inv_4",
        kit_name: "sky130_fd_sc_hd__inv_4",
        ports: &["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
        inputs: &["A"],
        output: "Y",
        function: "(!A)",
    },
    CellDef {
        name: "nand2_1",
        kit_name: "sky130_fd_sc_hd__nand2_1",
        ports: &["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
        inputs: &["A", "B"],
        output: "Y",
        function: "(!A) | (!B)",
    },
    CellDef {
        name: "nand3_1",
        kit_name: "sky130_fd_sc_hd__nand3_1",
        ports: &["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"],
        inputs: &["A", "B", "C"],
        output: "Y",
        function: "(!A) | (!B) | (!C)",
    },
];

pub fn find(name: &str) -> Option<&'static CellDef> {
    CELLS.iter().find(|c| c.name == name)
}

impl CellDef {
    /// Evaluate the cell's logic for one input vector (same order as `inputs`).
    /// All cells here are inverting AND-type gates: Y = !(all inputs).
    pub fn eval(&self, inputs: &[bool]) -> bool {
        !inputs.iter().all(|b| *b)
    }

    /// The netlist path under the project root.
    pub fn netlist_path(&self, root: &Path) -> PathBuf {
        root.join("cells").join(format!("{}.spice", self.name))
    }

    /// Every input combination as a Liberty `when` string, in binary order
    /// with the first input as the most significant bit.
    pub fn leakage_states(&self) -> Vec<(Vec<bool>, String)> {
        let n = self.inputs.len();
        (0..(1usize << n))
            .map(|k| {
                let v: Vec<bool> = (0..n).map(|i| (k >> (n - 1 - i)) & 1 == 1).collect();
                let when = self
                    .inputs
                    .iter()
                    .zip(&v)
                    .map(|(p, b)| if *b { p.to_string() } else { format!("!{p}") })
                    .collect::<Vec<_>>()
                    .join("&");
                (v, when)
            })
            .collect()
    }

    /// Side-input values that let `pin` control the output (non-controlling
    /// value of an AND-type gate is 1).
    pub fn sensitizing_sides(&self, pin: &str) -> Vec<(&'static str, bool)> {
        self.inputs.iter().filter(|p| **p != pin).map(|p| (*p, true)).collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn leakage_states_cover_every_combination() {
        let c = find("nand3_1").unwrap();
        let s = c.leakage_states();
        assert_eq!(s.len(), 8);
        assert_eq!(s[0].1, "!A&!B&!C");
        assert_eq!(s[7].1, "A&B&C");
        assert_eq!(s[3].1, "!A&B&C");
    }

    #[test]
    fn nand_logic() {
        let c = find("nand2_1").unwrap();
        assert!(c.eval(&[false, true]));
        assert!(!c.eval(&[true, true]));
        assert!(find("inv_4").unwrap().eval(&[false]));
    }
}
