//! The Eq. (1) surrogate: term layout, least-squares fit of many responses
//! on one design, and class summaries of fit quality.
mod lsq;
mod summary;
mod terms;

pub(crate) use lsq::{adjusted_r2, numerical_rank, r_squared};
pub use lsq::{
    coefficient_covariance, design_matrix, fit, fit_many, fit_weighted, FitError, Quadratic, CONSTANT_FIT_REL, ZERO_VARIANCE_REL,
};
pub use summary::{class_summary, Summary, SummaryError};
pub use terms::{linear_index, term_index, terms, NTERMS};
