//! irsmith: quadratic response-surface prediction of sky130 Liberty tables.
//!
//! The flow is plan, run, merge: `deck` renders the pure list of ngspice jobs,
//! `sim` runs them (pool + cache), `fit` builds the Eq. (1) surrogate from the
//! training runs, `predict` writes Liberty for a variant point and `check`
//! holds the sign-off gates.

pub mod bench;
pub mod cells;
pub mod check;
pub mod deck;
pub mod doe;
pub mod fit;
pub mod flow;
pub mod liberty;
pub mod limits;
pub mod pairs;
pub mod plot;
pub mod point;
pub mod predict;
pub mod readback;
pub mod scope;
pub mod sim;
pub mod study;
pub mod table;
pub mod tool_run;
pub mod units;
pub mod validate;
pub mod variant;

#[cfg(test)]
mod golden_tests;
