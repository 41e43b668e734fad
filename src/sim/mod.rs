//! Running ngspice: one batch process per job, a pool of single-threaded
//! workers each in its own run folder, and an on-disk cache keyed by the full
//! deck text and the simulator version.

pub mod cache;
pub mod ngspice;
pub mod pool;
pub mod records;

pub use ngspice::{JobLabel, SimError};
pub use records::Records;
pub mod characterise;
pub mod constraint;
pub mod result;
