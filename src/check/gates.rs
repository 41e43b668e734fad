//! The sign-off gates run by `irsmith check`.
use crate::flow::Paths;

pub fn run_gates(_paths: &Paths, _kit: &str, gate: &str, _jobs: usize) -> Result<(), String> {
    Err(format!("gate '{gate}' is not built yet"))
}
