//! Design of experiments: the training design the surrogate is fitted on,
//! the hold-out points it is judged on, and pair corners for cross terms.
//! All randomness comes from the SplitMix64 here with fixed seeds.
mod dopt;
mod points;
mod splitmix;

pub use dopt::{
    candidates, d_optimal, design_stats, training_design, N_STARTS, N_TRAIN, TRAIN_SEED,
};
pub use points::{
    holdout_points, is_training_point, pair_corners, pairs_with_all_corners, HOLDOUT_SEED,
    N_HOLDOUT,
};
pub use splitmix::SplitMix64;
