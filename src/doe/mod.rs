//! Design of experiments: the training design the surrogate is fitted on,
//! the hold-out points it is judged on, and pair corners for cross terms.
//! All randomness comes from the SplitMix64 here with fixed seeds.
mod design;
mod dopt;
mod points;
mod splitmix;

pub use design::{corner_points, maximin_lhs, training_design, LHS_SEED, LHS_TRIES, N_LHS};
pub use dopt::{candidates, d_optimal, d_optimal_design, design_stats, N_DOPT, N_STARTS, TRAIN_SEED};
pub use points::{
    holdout_points, is_training_point, pair_corners, pairs_with_all_corners, HOLDOUT_SEED,
    N_HOLDOUT,
};
pub use splitmix::SplitMix64;
