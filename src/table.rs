//! A two-axis Liberty table (index_1 = input transition, index_2 = output
//! load) in SI units, and its lookup.
use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Table {
    /// index_1 values (seconds for slews).
    pub index_1: Vec<f64>,
    /// index_2 values (farads for loads).
    pub index_2: Vec<f64>,
    /// values[i][j] at (index_1[i], index_2[j]).
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<Vec<f64>>) -> Table {
        Table { index_1, index_2, values }
    }

    pub fn map(&self, f: impl Fn(f64) -> f64) -> Table {
        Table {
            index_1: self.index_1.clone(),
            index_2: self.index_2.clone(),
            values: self.values.iter().map(|r| r.iter().map(|v| f(*v)).collect()).collect(),
        }
    }

    pub fn iter_points(&self) -> impl Iterator<Item = (usize, usize, f64)> + '_ {
        self.values
            .iter()
            .enumerate()
            .flat_map(|(i, r)| r.iter().enumerate().map(move |(j, v)| (i, j, *v)))
    }
}
