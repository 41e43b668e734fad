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

    /// The value at (x1 on index_1, x2 on index_2): bilinear inside the grid,
    /// and outside it linear extrapolation from the nearest edge interval,
    /// as OpenSTA's table model does. Exact at grid points. An axis with one
    /// point (or none, for a one-variable table) is constant along it.
    pub fn lookup(&self, x1: f64, x2: f64) -> f64 {
        let (i, t1) = axis_position(&self.index_1, x1);
        let (j, t2) = axis_position(&self.index_2, x2);
        let v = |a: usize, b: usize| self.values[a][b];
        let i1 = if self.index_1.len() > 1 { i + 1 } else { i };
        let j1 = if self.index_2.len() > 1 { j + 1 } else { j };
        (1.0 - t1) * (1.0 - t2) * v(i, j) + (1.0 - t1) * t2 * v(i, j1) + t1 * (1.0 - t2) * v(i1, j) + t1 * t2 * v(i1, j1)
    }
}

/// The interval of `axis` used for `x` and the fraction of the way along it:
/// the interval holding x, or the first/last one when x is off the axis (the
/// fraction is then below 0 or above 1). Axes of 0 or 1 points give (0, 0).
fn axis_position(axis: &[f64], x: f64) -> (usize, f64) {
    let n = axis.len();
    if n < 2 {
        return (0, 0.0);
    }
    // Last interval whose lower end is <= x, clamped to the first and last.
    let k = axis[1..n - 1].iter().take_while(|a| **a <= x).count();
    (k, (x - axis[k]) / (axis[k + 1] - axis[k]))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// v(x1, x2) = 1 + 2 x1 + 3 x2 + 5 x1 x2 is bilinear, so interpolation
    /// and extrapolation of it from grid values are exact; its four corners
    /// all differ, so a swapped axis or a wrong interval shows.
    fn f(x1: f64, x2: f64) -> f64 {
        1.0 + 2.0 * x1 + 3.0 * x2 + 5.0 * x1 * x2
    }

    /// Unequal spacing on both axes; the cross term differs per cell so a
    /// whole-grid fit is wrong where a per-interval one is right.
    fn table() -> Table {
        let i1 = vec![0.0, 1.0, 3.0];
        let i2 = vec![0.0, 2.0, 2.5, 6.0];
        let mut values: Vec<Vec<f64>> = i1.iter().map(|a| i2.iter().map(|b| f(*a, *b)).collect()).collect();
        // Bend the last interval of index_2 so it has its own slope.
        values[2][3] += 4.0;
        Table::new(i1, i2, values)
    }

    fn close(a: f64, b: f64) {
        assert!((a - b).abs() < 1e-9, "{a} vs {b}");
    }

    #[test]
    fn exact_at_every_grid_point() {
        let t = table();
        for (i, j, v) in t.iter_points() {
            assert_eq!(t.lookup(t.index_1[i], t.index_2[j]), v, "({i},{j})");
        }
    }

    #[test]
    fn corners_all_differ() {
        let t = table();
        let c = [t.values[0][0], t.values[0][3], t.values[2][0], t.values[2][3]];
        for a in 0..4 {
            for b in a + 1..4 {
                assert_ne!(c[a], c[b]);
            }
        }
    }

    #[test]
    fn off_grid_in_both_axes() {
        let t = table();
        // Inside the first interval of each axis: bilinear data, exact.
        close(t.lookup(0.5, 1.0), f(0.5, 1.0));
        // Last interval of index_1, middle of index_2.
        close(t.lookup(2.0, 2.25), f(2.0, 2.25));
        // Middle of index_1 range, swapped roles would read (2.25, 2.0).
        assert!((t.lookup(2.25, 2.0) - f(2.0, 2.25)).abs() > 1e-3);
    }

    #[test]
    fn last_interval_of_each_axis() {
        let t = table();
        // index_2 last interval [2.5, 6]: at x1 = 3 the bent corner counts.
        let (x1, x2) = (3.0, 5.0);
        let s = (x2 - 2.5) / 3.5;
        close(t.lookup(x1, x2), (1.0 - s) * f(3.0, 2.5) + s * (f(3.0, 6.0) + 4.0));
        // Both last intervals, off the grid.
        let (x1, x2) = (2.0, 4.0);
        let (r, s) = ((x1 - 1.0) / 2.0, (x2 - 2.5) / 3.5);
        let want = (1.0 - r) * (1.0 - s) * f(1.0, 2.5) + (1.0 - r) * s * f(1.0, 6.0) + r * (1.0 - s) * f(3.0, 2.5) + r * s * (f(3.0, 6.0) + 4.0);
        close(t.lookup(x1, x2), want);
    }

    #[test]
    fn outside_extrapolates_from_the_edge_interval() {
        let t = table();
        // Below both axes: the first intervals carry the bilinear f.
        close(t.lookup(-1.0, -1.0), f(-1.0, -1.0));
        // Above index_1, inside index_2's first interval: f again.
        close(t.lookup(5.0, 1.0), f(5.0, 1.0));
        // Above both axes: the bent last cell, extended.
        let (x1, x2) = (4.0, 8.0);
        let (r, s) = ((x1 - 1.0) / 2.0, (x2 - 2.5) / 3.5);
        let want = (1.0 - r) * (1.0 - s) * f(1.0, 2.5) + (1.0 - r) * s * f(1.0, 6.0) + r * (1.0 - s) * f(3.0, 2.5) + r * s * (f(3.0, 6.0) + 4.0);
        close(t.lookup(x1, x2), want);
        // Not clamped: beyond the last point the value keeps moving.
        assert!(t.lookup(10.0, 1.0) > t.lookup(3.0, 1.0));
        assert!(t.lookup(-1.0, 1.0) < t.lookup(0.0, 1.0));
    }

    #[test]
    fn one_point_and_one_variable_axes() {
        let t = Table::new(vec![1.0], vec![0.0, 2.0], vec![vec![10.0, 30.0]]);
        close(t.lookup(5.0, 1.0), 20.0);
        close(t.lookup(-5.0, 3.0), 40.0);
        let t = Table::new(vec![0.0, 2.0], vec![7.0], vec![vec![10.0], vec![30.0]]);
        close(t.lookup(1.0, 100.0), 20.0);
        let t = Table::new(vec![0.0, 2.0], vec![], vec![vec![10.0], vec![30.0]]);
        close(t.lookup(3.0, 0.0), 40.0);
        let t = Table::new(vec![], vec![], vec![vec![4.5]]);
        assert_eq!(t.lookup(1.0, 1.0), 4.5);
    }
}
