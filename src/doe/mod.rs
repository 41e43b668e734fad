//! Design of experiments: the training design the surrogate is fitted on,
//! the hold-out points it is judged on, and pair corners for cross terms.
//! All randomness comes from the SplitMix64 here with fixed seeds.
mod design;
mod dopt;
mod points;
mod splitmix;

pub use design::{candidate_pool, constraint_training_design, design, design_points, CONSTRAINT_CANDIDATES, CONSTRAINT_DESIGN, DEFAULT_DESIGN, DESIGN_CANDIDATES, corner_points, dvth_pair_ends, face_centres, DVTH_ENDS_DRAWS, DVTH_ENDS_SEED, DVTH_ENDS_TEST_SEED, maximin_lhs, study_groups, training_design, LHS48_SEED, LHS_SEED, LHS_TRIES, N_LHS, N_LHS48};
pub use dopt::{candidates, d_optimal, d_optimal_design, design_stats, N_DOPT, N_STARTS, TRAIN_SEED};
pub use points::{
    box_vertices, edge_points, holdout_points, is_holdout_point, is_selection_point, is_training_point, jittered_lhs, pair_corners, pairs_with_all_corners, same_point,
    selection_points, uniform_points, HOLDOUT_SEED, N_HOLDOUT, N_SELECTION, SCORE_POINTS, SCORE_SEED, SELECTION_SEED,
};
pub use splitmix::SplitMix64;
