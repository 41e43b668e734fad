//! Liberty in two layers, in the style of the liberty-parse crate.
//!
//! The generic layer (`ast`, `parse`) reads any Liberty text into a tree of
//! groups and attributes and writes it back (`Display for Group`). The typed
//! layer reads the library header's units and thresholds (`typed`) and a
//! cell's pins, timing, internal power and leakage (`cell`) in SI units.
//! `check` holds the power-pin checks run on every Liberty the project
//! writes, and `merge` joins per-cell library files into one library.

pub mod ast;
pub mod cell;
pub mod check;
pub mod constraint;
pub mod error;
pub mod merge;
pub mod parse;
pub mod typed;

pub use ast::{comment_block, Group, Item, Value};
pub use cell::{
    cell_grid, find_cell, read_cell, read_table, Cell, InternalPower, LeakagePower, PgPin, Pin,
    Timing,
};
pub use check::check_power_pins;
pub use error::LibertyError;
pub use merge::{merge_libraries, merge_library_files};
pub use parse::{parse_liberty, read_liberty};
pub use typed::{parse_library, parse_unit, read_library, Header};
