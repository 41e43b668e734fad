//! The contour maps after the paper's Fig. 6 ("An Approach for Reducing
//! Leakage Current Variation due to Manufacturing Variability", Section
//! 5.1): for a cell and a pair, the plane of the pair's shifts from the
//! nominal point with the mean delay change (solid) and ln of
//! cell_leakage_power over its nominal value (bold) of the pair fits, the
//! 0 contours labelled, the 25 grid runs and the off-grid check points
//! marked. One SVG per cell and pair: out/reports/pairs-<cell>-<pair>.svg.
use super::design::{centred, check_points, grid_points, PAIRS, PHYSICAL_PER_CODED};
use super::fit::eval;
use super::responses::{CELL_LEAKAGE, MEAN_DELAY};
use super::{CellPairs, ResponseFit};
use crate::plot::contour::{contour_svg, nice_levels, ContourPlot, Field, LineStyle, Marker, MarkerKind};

/// Samples per axis of a field.
const SAMPLES: usize = 41;

/// The coded u range of a pair's plane: [-1, 1] centred, L [0, 2].
fn u_range(pair: usize) -> (f64, f64) {
    let x0 = crate::point::Coded::NOMINAL.0[PAIRS[pair].1];
    (-1.0 - x0, 1.0 - x0)
}

fn axis_label(pair: usize, side: &str) -> String {
    match pair {
        0 => format!("Vth {side} shift (mV)"),
        1 => format!("L ratio {side} shift from 1.00"),
        _ => format!("W ratio {side} shift from 1.00"),
    }
}

fn field(f: &ResponseFit, name: &str, unit: &str, scale: f64, style: LineStyle, pair: usize) -> Field {
    let (lo, hi) = u_range(pair);
    let step = (hi - lo) / (SAMPLES - 1) as f64;
    let mut values = Vec::with_capacity(SAMPLES * SAMPLES);
    for j in 0..SAMPLES {
        for i in 0..SAMPLES {
            values.push(scale * eval(&f.fit.beta, [lo + i as f64 * step, lo + j as f64 * step]));
        }
    }
    let (min, max) = values.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(a, b), v| (a.min(*v), b.max(*v)));
    let levels = nice_levels(min, max, 8);
    let status = if f.left_out { format!(" (fit left out: direct check {:.2} x the limit)", f.check.ratio) } else { String::new() };
    Field { name: format!("{name}{status}"), style, nx: SAMPLES, ny: SAMPLES, values, levels, unit: unit.into() }
}

/// The SVG of one cell's pair `pair`: (file name, text).
pub fn contour_map(c: &CellPairs, pair: usize) -> Result<(String, String), String> {
    let pname = PAIRS[pair].0;
    let get = |r: &str| c.fits.iter().find(|f| f.pair == pname && f.response == r).ok_or_else(|| format!("cell {} has no {pname} fit of {r}", c.cell));
    let delay = get(MEAN_DELAY)?;
    let leak = get(CELL_LEAKAGE)?;
    let s = PHYSICAL_PER_CODED[pair].0;
    let (lo, hi) = u_range(pair);
    let to_phys = |u: f64| u * s;
    let mut markers: Vec<Marker> = grid_points(pair).iter().map(|(_, x)| centred(pair, x)).map(|u| Marker { x: to_phys(u[0]), y: to_phys(u[1]), kind: MarkerKind::GridPoint }).collect();
    markers.extend(check_points(pair).iter().map(|(_, x)| centred(pair, x)).map(|u| Marker { x: to_phys(u[0]), y: to_phys(u[1]), kind: MarkerKind::CheckPoint }));
    let plot = ContourPlot {
        title: format!("{}: {pname} P x {pname} N, pair fits (mean delay change solid, ln leakage bold)", c.cell),
        x_label: axis_label(pair, "P"),
        y_label: axis_label(pair, "N"),
        x_range: (to_phys(lo), to_phys(hi)),
        y_range: (to_phys(lo), to_phys(hi)),
        fields: vec![
            field(delay, "mean delay change", "ps", 1e12, LineStyle::Solid, pair),
            field(leak, "ln(cell_leakage_power / nominal)", "ln", 1.0, LineStyle::Bold, pair),
        ],
        markers,
    };
    let svg = contour_svg(&plot).map_err(|e| format!("cell {} pair {pname}: {e}", c.cell))?;
    Ok((format!("pairs-{}-{pname}.svg", c.cell), svg))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::pairs::fixtures::{case, file_of};

    #[test]
    fn one_map_per_pair_with_both_fields_and_every_point() {
        let f = file_of(&case());
        for p in 0..3 {
            let (name, svg) = contour_map(&f.cells[0], p).unwrap();
            assert_eq!(name, format!("pairs-nand2_1-{}.svg", PAIRS[p].0));
            assert!(svg.starts_with("<svg") || svg.contains("<svg"), "{name}");
            assert!(svg.contains("mean delay change") && svg.contains("ln(cell_leakage_power / nominal)"), "{name}");
            assert!(svg.len() < 80_000, "{name}: {} bytes", svg.len());
        }
        let mut c = f.cells[0].clone();
        c.fits.retain(|x| x.response != CELL_LEAKAGE);
        assert!(contour_map(&c, 0).unwrap_err().contains("no Vth fit of cell_leakage_power"));
    }
}
