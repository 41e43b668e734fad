//! check
pub mod compare;
pub mod gates;
pub use gates::run_gates;
pub mod path;
pub mod sta;
pub mod synth;
pub mod independent;
pub mod vth;
pub mod unmet;
