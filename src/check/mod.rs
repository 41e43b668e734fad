//! The sign-off gates (`irsmith check`) and what they compare with.
pub mod accuracy;
pub mod compare;
pub mod entry;
pub mod gates;
pub mod independent;
pub mod kit_gate;
pub mod path;
pub mod sim_gates;
pub mod sta;
pub mod synth;
pub mod tool_gates;
pub mod unmet;
pub mod validate;
pub mod verdicts;
pub mod vth;
pub use gates::run_gates;
