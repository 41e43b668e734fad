//! Prediction: the fitted surrogate per cell, the model file that holds
//! it, the checks on both before use, and the Liberty it writes.

pub mod constraint_model;
pub mod fit_report;
pub mod model;
pub mod model_file;
pub mod nominal;
pub mod sanity;
pub mod liberty_out;
