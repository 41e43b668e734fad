//! The sign-off gates (`irsmith check`) and what they compare with. The
//! product's own stages they judge (`irsmith validate`, its verdicts, the
//! rules of what is left out) are in crate::validate, the specification's
//! limits in crate::limits.
pub mod accuracy;
pub mod compass_written;
pub mod coverage;
pub mod gates;
pub mod independent;
pub mod kit_gate;
pub mod pairs;
pub mod printed;
pub mod path;
pub mod samples;
pub mod sim_gates;
pub mod sta;
pub mod synth;
pub mod tool_gates;
pub mod unmet;
pub mod verdicts_gate;
pub mod vth;
pub mod written_when;
pub mod written_when_power;
pub mod written_libs;
pub use gates::run_gates;
