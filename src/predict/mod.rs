//! Prediction: the fitted surrogate per cell and the Liberty it writes.

pub mod model;
pub mod liberty_out;
