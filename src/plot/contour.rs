//! A contour map of one variable pair's plane, as in the paper "An Approach
//! for Reducing Leakage Current Variation due to Manufacturing Variability",
//! Fig. 6: one or more fields sampled on the plane (delay change drawn as
//! solid lines, ln-leakage change as bold lines), each level's isolines
//! (marching squares of the `contour` crate), the 0 contour of each field
//! labelled, and the points the fit was built on and checked at marked.
//!
//! Drawing is plotters' SVG backend: integer pixel coordinates, text as SVG
//! `<text>` elements.
use super::{draw_err, short_number, PALETTE};
use plotters::coord::Shift;
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};

/// How a field's isolines are stroked.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum LineStyle {
    Solid,
    Bold,
}

/// A quantity sampled on the plot's plane: `values` is row-major, `ny` rows
/// of `nx`; row j lies at y = y_range.0 + j (y_range.1 - y_range.0) / (ny - 1)
/// and column i at x = x_range.0 + i (x_range.1 - x_range.0) / (nx - 1), so
/// the first and last samples sit on the ranges' ends.
#[derive(Clone, Debug)]
pub struct Field {
    pub name: String,
    pub style: LineStyle,
    pub nx: usize,
    pub ny: usize,
    pub values: Vec<f64>,
    /// The contour levels; 0 is drawn as well whenever the values span it.
    pub levels: Vec<f64>,
    pub unit: String,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MarkerKind {
    /// A point of the five-level grid the fit was built on: a filled circle.
    GridPoint,
    /// An off-grid point the fit was checked at: a cross.
    CheckPoint,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Marker {
    pub x: f64,
    pub y: f64,
    pub kind: MarkerKind,
}

#[derive(Clone, Debug)]
pub struct ContourPlot {
    pub title: String,
    /// Axis names with their units, e.g. "Vth P shift (mV)".
    pub x_label: String,
    pub y_label: String,
    pub x_range: (f64, f64),
    pub y_range: (f64, f64),
    pub fields: Vec<Field>,
    pub markers: Vec<Marker>,
}

/// The isolines of one level, in the plot's data coordinates.
#[derive(Clone, Debug, PartialEq)]
pub struct Isoline {
    pub level: f64,
    pub lines: Vec<Vec<(f64, f64)>>,
}

/// Levels at a round step (1, 2, 2.5 or 5 times a power of ten) between min
/// and max, about `target` of them. Every level is an integer multiple of
/// the step, so 0 is one of them whenever 0 lies within [min, max]. The
/// order of min and max does not matter; a non-finite bound gives none.
pub fn nice_levels(min: f64, max: f64, target: usize) -> Vec<f64> {
    if !min.is_finite() || !max.is_finite() {
        return Vec::new();
    }
    let (lo, hi) = if min <= max { (min, max) } else { (max, min) };
    if lo == hi {
        return vec![lo];
    }
    let raw = (hi - lo) / target.max(1) as f64;
    let mag = 10f64.powf(raw.log10().floor());
    let step = [1.0, 2.0, 2.5, 5.0, 10.0].iter().map(|m| m * mag).find(|s| *s >= raw * (1.0 - 1e-9)).unwrap_or(10.0 * mag);
    let k0 = (lo / step - 1e-9).ceil() as i64;
    let k1 = (hi / step + 1e-9).floor() as i64;
    (k0..=k1)
        .map(|k| {
            // Rounded to 12 significant digits so that 3 * 0.1 reads 0.3.
            let v = k as f64 * step;
            if k == 0 {
                0.0
            } else {
                let p = 10f64.powi(11 - v.abs().log10().floor() as i32);
                (v * p).round() / p
            }
        })
        .collect()
}

fn check_range(name: &str, r: (f64, f64)) -> Result<(), String> {
    if !r.0.is_finite() || !r.1.is_finite() {
        return Err(format!("{name} range ({}, {}) is not finite", r.0, r.1));
    }
    if r.0 >= r.1 {
        return Err(format!("{name} range ({}, {}) is empty or inverted: the first value must be the smaller", r.0, r.1));
    }
    Ok(())
}

fn check_field(f: &Field, x_range: (f64, f64), y_range: (f64, f64)) -> Result<(), String> {
    if f.nx < 2 || f.ny < 2 {
        return Err(format!("field '{}': {} x {} samples; at least 2 x 2 are needed", f.name, f.nx, f.ny));
    }
    if f.values.len() != f.nx * f.ny {
        return Err(format!("field '{}': {} values for {} x {} samples", f.name, f.values.len(), f.nx, f.ny));
    }
    if let Some(k) = f.values.iter().position(|v| !v.is_finite()) {
        let (i, j) = (k % f.nx, k / f.nx);
        let x = x_range.0 + i as f64 * (x_range.1 - x_range.0) / (f.nx - 1) as f64;
        let y = y_range.0 + j as f64 * (y_range.1 - y_range.0) / (f.ny - 1) as f64;
        return Err(format!("field '{}': value {} at column {i}, row {j} (x {x}, y {y}) is not finite", f.name, f.values[k]));
    }
    if let Some(l) = f.levels.iter().find(|l| !l.is_finite()) {
        return Err(format!("field '{}': level {l} is not finite", f.name));
    }
    Ok(())
}

fn check_plot(p: &ContourPlot) -> Result<(), String> {
    check_range("x", p.x_range)?;
    check_range("y", p.y_range)?;
    if p.fields.is_empty() {
        return Err(format!("contour plot '{}': no field to draw", p.title));
    }
    for f in &p.fields {
        check_field(f, p.x_range, p.y_range).map_err(|e| format!("contour plot '{}': {e}", p.title))?;
    }
    let within = |v: f64, r: (f64, f64)| v >= r.0 && v <= r.1;
    if let Some(m) = p.markers.iter().find(|m| !within(m.x, p.x_range) || !within(m.y, p.y_range)) {
        return Err(format!("contour plot '{}': {:?} at ({}, {}) lies outside the plot's ranges", p.title, m.kind, m.x, m.y));
    }
    Ok(())
}

/// The smallest and largest value of a field.
pub fn field_range(f: &Field) -> (f64, f64) {
    f.values.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), v| (lo.min(*v), hi.max(*v)))
}

/// The levels drawn for a field: its own, with 0 added when the values
/// span it, sorted, repeats dropped.
fn drawn_levels(f: &Field) -> Vec<f64> {
    let (lo, hi) = field_range(f);
    let mut v = f.levels.clone();
    if lo <= 0.0 && 0.0 <= hi {
        v.push(0.0);
    }
    v.sort_by(|a, b| a.partial_cmp(b).expect("finite levels"));
    v.dedup();
    v
}

/// Marching-squares grid coordinates (the `contour` crate puts sample i at
/// i + 0.5 and closes every ring around the grid's edge half a sample
/// outside it) inside the sampled rectangle.
fn inside(c: f64, n: usize) -> bool {
    c >= 0.5 - 1e-9 && c <= n as f64 - 0.5 + 1e-9
}

/// The parts of a ring that run inside the sampled rectangle: the stretches
/// along the padded edge are how the crate closes a ring, not an isoline.
fn clip_ring(ring: &[(f64, f64)], nx: usize, ny: usize) -> Vec<Vec<(f64, f64)>> {
    let is_in = |p: &(f64, f64)| inside(p.0, nx) && inside(p.1, ny);
    let mut pts = ring.to_vec();
    let closed = pts.len() > 2 && pts.first() == pts.last();
    if closed {
        pts.pop();
    }
    if pts.iter().all(is_in) {
        if closed {
            let first = pts[0];
            pts.push(first);
        }
        return if pts.len() >= 2 { vec![pts] } else { Vec::new() };
    }
    let n = pts.len();
    // Start just after a point outside, walking the ring once round.
    let start = if closed { pts.iter().position(|p| !is_in(p)).expect("one is outside") + 1 } else { 0 };
    let mut out = Vec::new();
    let mut run: Vec<(f64, f64)> = Vec::new();
    for k in 0..n {
        let p = pts[(start + k) % n];
        if is_in(&p) {
            run.push(p);
        } else if !run.is_empty() {
            out.push(std::mem::take(&mut run));
        }
    }
    if !run.is_empty() {
        out.push(run);
    }
    out.retain(|r| r.len() >= 2);
    out
}

/// Every drawn level's isolines of field `f` in data coordinates (see
/// `Field` for where the samples lie). A level the values do not reach has
/// no line.
pub fn isolines(f: &Field, x_range: (f64, f64), y_range: (f64, f64)) -> Result<Vec<Isoline>, String> {
    check_range("x", x_range)?;
    check_range("y", y_range)?;
    check_field(f, x_range, y_range)?;
    let levels = drawn_levels(f);
    let lines = contour::ContourBuilder::new(f.nx, f.ny, true).lines(&f.values, &levels).map_err(|e| format!("field '{}': contour lines: {e}", f.name))?;
    let sx = (x_range.1 - x_range.0) / (f.nx - 1) as f64;
    let sy = (y_range.1 - y_range.0) / (f.ny - 1) as f64;
    let to_data = |(cx, cy): (f64, f64)| (x_range.0 + (cx - 0.5) * sx, y_range.0 + (cy - 0.5) * sy);
    let mut out = Vec::new();
    for (line, level) in lines.iter().zip(&levels) {
        let mut parts = Vec::new();
        for ring in &line.geometry().0 {
            let r: Vec<(f64, f64)> = ring.0.iter().map(|c| (c.x, c.y)).collect();
            for part in clip_ring(&r, f.nx, f.ny) {
                parts.push(part.into_iter().map(to_data).collect());
            }
        }
        out.push(Isoline { level: *level, lines: parts });
    }
    Ok(out)
}

/// What was drawn where, in pixels: for tests and for callers that place
/// more on the picture.
#[derive(Clone, Debug)]
pub struct Drawn {
    /// The plotting area: x from .0 to .1, y from .2 (top) to .3 (bottom).
    pub plot_area: (i32, i32, i32, i32),
    /// Each contour label: field name, level, text, centre.
    pub labels: Vec<(String, f64, String, (i32, i32))>,
}

const WIDTH: u32 = 680;
const CHART_HEIGHT: u32 = 560;
const LEGEND_ROW: u32 = 20;
/// plotters writes font-size as the given size / 1.24.
const LABEL_FONT: f64 = 14.0;

fn stroke(style: LineStyle) -> u32 {
    match style {
        LineStyle::Solid => 1,
        LineStyle::Bold => 3,
    }
}

/// A label's box in pixels, x0 < x1, y0 < y1.
#[derive(Clone, Copy, Debug)]
struct Rect {
    x0: f64,
    y0: f64,
    x1: f64,
    y1: f64,
}

impl Rect {
    fn around(c: (f64, f64), w: f64, h: f64) -> Rect {
        Rect { x0: c.0 - w / 2.0, y0: c.1 - h / 2.0, x1: c.0 + w / 2.0, y1: c.1 + h / 2.0 }
    }
    fn overlaps(&self, o: &Rect, gap: f64) -> bool {
        self.x0 - gap < o.x1 && o.x0 - gap < self.x1 && self.y0 - gap < o.y1 && o.y0 - gap < self.y1
    }
    fn within(&self, o: &Rect) -> bool {
        self.x0 >= o.x0 && self.x1 <= o.x1 && self.y0 >= o.y0 && self.y1 <= o.y1
    }
}

/// The point at fraction `t` of a polyline's length.
fn along(line: &[(f64, f64)], t: f64) -> (f64, f64) {
    let seg = |k: usize| ((line[k + 1].0 - line[k].0).powi(2) + (line[k + 1].1 - line[k].1).powi(2)).sqrt();
    let total: f64 = (0..line.len() - 1).map(seg).sum();
    let mut left = t * total;
    for k in 0..line.len() - 1 {
        let s = seg(k);
        if left <= s && s > 0.0 {
            let u = left / s;
            return (line[k].0 + u * (line[k + 1].0 - line[k].0), line[k].1 + u * (line[k + 1].1 - line[k].1));
        }
        left -= s;
    }
    *line.last().expect("two points")
}

fn length(line: &[(f64, f64)]) -> f64 {
    line.windows(2).map(|w| ((w[1].0 - w[0].0).powi(2) + (w[1].1 - w[0].1).powi(2)).sqrt()).sum()
}

/// The list of levels for the legend.
fn level_list(levels: &[f64]) -> String {
    if levels.len() <= 9 {
        levels.iter().map(|l| short_number(*l)).collect::<Vec<_>>().join(", ")
    } else {
        format!("{} levels from {} to {}", levels.len(), short_number(levels[0]), short_number(levels[levels.len() - 1]))
    }
}

/// The contour map as an SVG document (see `ContourPlot`). A value that is
/// not finite, a values length other than nx * ny, fewer than 2 samples
/// along an axis, an empty or inverted range, no field or a marker off the
/// plane is an error; a field none of whose levels its values reach is
/// drawn without lines and the legend says so.
pub fn contour_svg(p: &ContourPlot) -> Result<String, String> {
    render(p).map(|(s, _)| s)
}

/// `contour_svg` with where its parts landed.
pub fn render(p: &ContourPlot) -> Result<(String, Drawn), String> {
    check_plot(p)?;
    let all: Vec<Vec<Isoline>> = p.fields.iter().map(|f| isolines(f, p.x_range, p.y_range)).collect::<Result<_, _>>().map_err(|e| format!("contour plot '{}': {e}", p.title))?;
    let has = |k: MarkerKind| p.markers.iter().any(|m| m.kind == k);
    let marker_rows = has(MarkerKind::GridPoint) as u32 + has(MarkerKind::CheckPoint) as u32;
    let legend_h = 12 + LEGEND_ROW * (p.fields.len() as u32 + marker_rows);
    let mut buf = String::new();
    let drawn = {
        let root = SVGBackend::with_string(&mut buf, (WIDTH, CHART_HEIGHT + legend_h)).into_drawing_area();
        let drawn = draw(p, &all, &root).map_err(|e| format!("contour plot '{}': {e}", p.title))?;
        root.present().map_err(draw_err(&p.title))?;
        drawn
    };
    Ok((buf, drawn))
}

fn draw(p: &ContourPlot, all: &[Vec<Isoline>], root: &DrawingArea<SVGBackend, Shift>) -> Result<Drawn, String> {
    let e = draw_err::<DrawingAreaErrorKind<std::io::Error>>("svg");
    root.fill(&WHITE).map_err(&e)?;
    let (upper, lower) = root.split_vertically(CHART_HEIGHT);
    let fmt = |v: &f64| short_number(*v);
    let mut chart = ChartBuilder::on(&upper)
        .caption(&p.title, ("sans-serif", 20))
        .margin(14)
        .x_label_area_size(48)
        .y_label_area_size(64)
        .build_cartesian_2d(p.x_range.0..p.x_range.1, p.y_range.0..p.y_range.1)
        .map_err(&e)?;
    chart
        .configure_mesh()
        .x_desc(&p.x_label)
        .y_desc(&p.y_label)
        .x_labels(7)
        .y_labels(7)
        .x_label_formatter(&fmt)
        .y_label_formatter(&fmt)
        .light_line_style(TRANSPARENT)
        .bold_line_style(RGBColor(225, 225, 225))
        .label_style(("sans-serif", 15))
        .axis_desc_style(("sans-serif", 17))
        .draw()
        .map_err(&e)?;
    let (xr, yr) = chart.plotting_area().get_pixel_range();
    let area = Rect { x0: xr.start as f64 + 2.0, y0: yr.start as f64 + 2.0, x1: xr.end as f64 - 2.0, y1: yr.end as f64 - 2.0 };

    // Isolines, every level of every field.
    let mut pixel_lines: Vec<Vec<(f64, Vec<(f64, f64)>)>> = Vec::new();
    for (k, (f, lines)) in p.fields.iter().zip(all).enumerate() {
        let colour = PALETTE[k % PALETTE.len()];
        let style = ShapeStyle::from(&colour).stroke_width(stroke(f.style));
        let mut px = Vec::new();
        for iso in lines {
            for l in &iso.lines {
                chart.draw_series(std::iter::once(PathElement::new(l.clone(), style))).map_err(&e)?;
                px.push((iso.level, l.iter().map(|q| chart.backend_coord(q)).map(|(a, b)| (a as f64, b as f64)).collect::<Vec<_>>()));
            }
        }
        pixel_lines.push(px);
    }

    // Markers over the lines.
    let mut taken: Vec<Rect> = Vec::new();
    for m in &p.markers {
        let c = chart.backend_coord(&(m.x, m.y));
        taken.push(Rect::around((c.0 as f64, c.1 as f64), 14.0, 14.0));
        match m.kind {
            MarkerKind::GridPoint => root.draw(&Circle::new(c, 4, BLACK.filled())).map_err(&e)?,
            MarkerKind::CheckPoint => root.draw(&Cross::new(c, 5, BLACK.stroke_width(2))).map_err(&e)?,
        }
    }

    // Labels: each field's 0 line first (always labelled), then the other
    // levels, each once, where it clears every label and marker so far.
    let font_px = LABEL_FONT / 1.24;
    let mut labels = Vec::new();
    for zero_pass in [true, false] {
        for (k, f) in p.fields.iter().enumerate() {
            let mut levels: Vec<f64> = pixel_lines[k].iter().map(|(l, _)| *l).filter(|l| (*l == 0.0) == zero_pass).collect();
            levels.dedup();
            for level in levels {
                let text = short_number(level);
                let w = font_px * 0.62 * text.chars().count() as f64 + 6.0;
                let h = font_px + 3.0;
                let mut lines: Vec<&Vec<(f64, f64)>> = pixel_lines[k].iter().filter(|(l, _)| *l == level).map(|(_, v)| v).collect();
                lines.sort_by(|a, b| length(b).partial_cmp(&length(a)).expect("finite"));
                let mut spot = None;
                'search: for l in &lines {
                    for t in [0.5, 0.35, 0.65, 0.2, 0.8, 0.1, 0.9] {
                        let c = along(l, t);
                        let r = Rect::around(c, w, h);
                        if r.within(&area) && !taken.iter().any(|o| r.overlaps(o, 4.0)) {
                            spot = Some(c);
                            break 'search;
                        }
                    }
                }
                // The 0 line is labelled even where nothing is free.
                if spot.is_none() && zero_pass {
                    spot = lines.first().map(|l| along(l, 0.5));
                }
                let Some(c) = spot else { continue };
                taken.push(Rect::around(c, w, h));
                let colour = PALETTE[k % PALETTE.len()];
                let ci = (c.0.round() as i32, c.1.round() as i32);
                let (hw, hh) = ((w / 2.0).round() as i32, (h / 2.0).round() as i32);
                root.draw(&Rectangle::new([(ci.0 - hw, ci.1 - hh), (ci.0 + hw, ci.1 + hh)], WHITE.mix(0.85).filled())).map_err(&e)?;
                let weight = if f.style == LineStyle::Bold { FontStyle::Bold } else { FontStyle::Normal };
                let style = TextStyle::from(("sans-serif", LABEL_FONT, weight).into_font()).color(&colour).pos(Pos::new(HPos::Center, VPos::Center));
                root.draw(&Text::new(text.clone(), ci, style)).map_err(&e)?;
                labels.push((f.name.clone(), level, text, ci));
            }
        }
    }

    // Legend below the chart: one row per field, then the marker kinds.
    let text_style = TextStyle::from(("sans-serif", 15).into_font()).pos(Pos::new(HPos::Left, VPos::Center));
    let x0 = 20;
    let mut y = 6 + LEGEND_ROW as i32 / 2;
    for (k, (f, lines)) in p.fields.iter().zip(all).enumerate() {
        let colour = PALETTE[k % PALETTE.len()];
        lower.draw(&PathElement::new(vec![(x0, y), (x0 + 34, y)], ShapeStyle::from(&colour).stroke_width(stroke(f.style)))).map_err(&e)?;
        let unit = if f.unit.is_empty() { String::new() } else { format!(" ({})", f.unit) };
        let how = match f.style {
            LineStyle::Solid => "solid lines",
            LineStyle::Bold => "bold lines",
        };
        let drawn: Vec<f64> = lines.iter().filter(|i| !i.lines.is_empty()).map(|i| i.level).collect();
        let (lo, hi) = field_range(f);
        let what = if drawn.is_empty() {
            format!("{}{unit}, {how}: no contour in range (values {} to {})", f.name, short_number(lo), short_number(hi))
        } else {
            format!("{}{unit}, {how} at {}", f.name, level_list(&drawn))
        };
        lower.draw(&Text::new(what, (x0 + 44, y), text_style.clone())).map_err(&e)?;
        y += LEGEND_ROW as i32;
    }
    if p.markers.iter().any(|m| m.kind == MarkerKind::GridPoint) {
        lower.draw(&Circle::new((x0 + 17, y), 4, BLACK.filled())).map_err(&e)?;
        lower.draw(&Text::new("grid point", (x0 + 44, y), text_style.clone())).map_err(&e)?;
        y += LEGEND_ROW as i32;
    }
    if p.markers.iter().any(|m| m.kind == MarkerKind::CheckPoint) {
        lower.draw(&Cross::new((x0 + 17, y), 5, BLACK.stroke_width(2))).map_err(&e)?;
        lower.draw(&Text::new("off-grid check point", (x0 + 44, y), text_style.clone())).map_err(&e)?;
    }
    Ok(Drawn { plot_area: (xr.start, xr.end, yr.start, yr.end), labels })
}

#[cfg(test)]
mod tests {
    use super::super::svg_check::{attr, elements, texts, well_formed};
    use super::*;

    /// The chart's polylines of one colour and width (the legend's line
    /// samples lie below the plotting area and are left out).
    fn plot_lines(svg: &str, d: &Drawn, colour: &str, width: u32) -> Vec<Vec<(f64, f64)>> {
        let (l, r, t, b) = d.plot_area;
        let inside = |q: &(f64, f64)| q.0 >= l as f64 - 1.0 && q.0 <= r as f64 + 1.0 && q.1 >= t as f64 - 1.0 && q.1 <= b as f64 + 1.0;
        super::super::svg_check::polylines(svg, colour, width).into_iter().filter(|pl| pl.iter().all(inside)).collect()
    }

    const BLUE_HEX: &str = "#1F4E9C";
    const RED_HEX: &str = "#B03A2E";

    /// A field sampled from z(x, y) on the ranges.
    fn field(name: &str, style: LineStyle, n: usize, xr: (f64, f64), yr: (f64, f64), levels: Vec<f64>, z: impl Fn(f64, f64) -> f64) -> Field {
        let mut values = Vec::new();
        for j in 0..n {
            for i in 0..n {
                let x = xr.0 + i as f64 * (xr.1 - xr.0) / (n - 1) as f64;
                let y = yr.0 + j as f64 * (yr.1 - yr.0) / (n - 1) as f64;
                values.push(z(x, y));
            }
        }
        Field { name: name.into(), style, nx: n, ny: n, values, levels, unit: "ps".into() }
    }

    fn plot(xr: (f64, f64), yr: (f64, f64), fields: Vec<Field>) -> ContourPlot {
        ContourPlot { title: "t".into(), x_label: "Vth P shift (mV)".into(), y_label: "Vth N shift (mV)".into(), x_range: xr, y_range: yr, fields, markers: Vec::new() }
    }

    fn plane() -> ContourPlot {
        let r = (-1.0, 1.0);
        let mut p = plot(r, r, vec![field("delay change", LineStyle::Solid, 21, r, r, nice_levels(-2.0, 2.0, 8), |x, y| x - y), field("ln leakage change", LineStyle::Bold, 21, r, r, nice_levels(-1.5, 1.5, 6), |x, y| 0.3 * x + 0.6 * y + 0.2)]);
        for a in [-1.0, -0.5, 0.0, 0.5, 1.0] {
            for b in [-1.0, -0.5, 0.0, 0.5, 1.0] {
                p.markers.push(Marker { x: a, y: b, kind: MarkerKind::GridPoint });
            }
        }
        for (a, b) in [(-0.75, 0.25), (0.3, -0.6), (0.8, 0.7)] {
            p.markers.push(Marker { x: a, y: b, kind: MarkerKind::CheckPoint });
        }
        p
    }

    /// Pixel position of data (x, y) from the plotting area alone.
    fn to_px(d: &Drawn, xr: (f64, f64), yr: (f64, f64), x: f64, y: f64) -> (f64, f64) {
        let (l, r, t, b) = d.plot_area;
        (l as f64 + (x - xr.0) / (xr.1 - xr.0) * (r - l) as f64, b as f64 - (y - yr.0) / (yr.1 - yr.0) * (b - t) as f64)
    }

    #[test]
    fn nice_levels_hold_zero_and_round_steps() {
        assert_eq!(nice_levels(-2.0, 2.0, 8), vec![-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0]);
        assert!(nice_levels(-0.37, 5.2, 6).contains(&0.0));
        assert!(nice_levels(-13.0, -0.0001, 5).iter().all(|v| *v < 0.0));
        assert!(nice_levels(1e-6, 3.0, 5).iter().all(|v| *v > 0.0));
        assert!(nice_levels(0.0, 1.0, 5).contains(&0.0));
        assert_eq!(nice_levels(0.0, 0.3, 3), vec![0.0, 0.1, 0.2, 0.3]);
        // Unequal bounds in both orders: the same levels, within the bounds.
        for (a, b) in [(-0.8, 3.1), (3.1, -0.8)] {
            let v = nice_levels(a, b, 5);
            assert_eq!(v, vec![0.0, 1.0, 2.0, 3.0], "{a} {b}");
            assert_eq!(nice_levels(a, b, 10), vec![-0.5, 0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0], "{a} {b}");
        }
        assert_eq!(nice_levels(2.0, 2.0, 4), vec![2.0]);
        assert!(nice_levels(f64::NAN, 1.0, 4).is_empty());
    }

    #[test]
    fn the_zero_contour_of_x_minus_y_is_the_diagonal() {
        let p = plane();
        let iso = isolines(&p.fields[0], p.x_range, p.y_range).unwrap();
        let zero = iso.iter().find(|i| i.level == 0.0).unwrap();
        assert_eq!(zero.lines.len(), 1);
        let l = &zero.lines[0];
        assert!(l.iter().all(|(x, y)| (x - y).abs() < 1e-9), "{l:?}");
        // It runs corner to corner.
        let xs: Vec<f64> = l.iter().map(|q| q.0).collect();
        assert!(xs.iter().cloned().fold(f64::INFINITY, f64::min) < -0.999 && xs.iter().cloned().fold(f64::NEG_INFINITY, f64::max) > 0.999, "{xs:?}");
        // Level 1: the line x - y = 1, from (0, -1) to (1, 0).
        let one = iso.iter().find(|i| i.level == 1.0).unwrap();
        assert!(one.lines.iter().flatten().all(|(x, y)| (x - y - 1.0).abs() < 1e-9 && *x >= -1e-9));

        // In the picture: a blue 1-px polyline on the plot's diagonal from
        // bottom-left to top-right.
        let (svg, d) = render(&p).unwrap();
        well_formed(&svg).unwrap();
        let want_a = to_px(&d, p.x_range, p.y_range, -1.0, -1.0);
        let want_b = to_px(&d, p.x_range, p.y_range, 1.0, 1.0);
        let on_diagonal = plot_lines(&svg, &d, BLUE_HEX, 1).into_iter().find(|pl| {
            let near = |a: (f64, f64), b: (f64, f64)| (a.0 - b.0).abs() <= 2.0 && (a.1 - b.1).abs() <= 2.0;
            pl.iter().any(|q| near(*q, want_a)) && pl.iter().any(|q| near(*q, want_b)) && pl.iter().all(|q| {
                let t = (q.0 - want_a.0) / (want_b.0 - want_a.0);
                (q.1 - (want_a.1 + t * (want_b.1 - want_a.1))).abs() <= 2.0
            })
        });
        assert!(on_diagonal.is_some(), "{:?}", plot_lines(&svg, &d, BLUE_HEX, 1));
    }

    #[test]
    fn solid_and_bold_fields_and_markers_are_drawn() {
        let p = plane();
        let (svg, d) = render(&p).unwrap();
        assert!(!plot_lines(&svg, &d, BLUE_HEX, 1).is_empty());
        assert!(!plot_lines(&svg, &d, RED_HEX, 3).is_empty());
        assert!(plot_lines(&svg, &d, BLUE_HEX, 3).is_empty() && plot_lines(&svg, &d, RED_HEX, 1).is_empty());
        // 25 grid points plus the legend's sample, filled black.
        let dots = elements(&svg, "circle").into_iter().filter(|c| attr(c, "fill") == Some("#000000")).count();
        assert_eq!(dots, 26);
        let t = texts(&svg);
        for want in ["grid point", "off-grid check point", "Vth P shift (mV)", "Vth N shift (mV)"] {
            assert!(t.iter().any(|x| x == want), "{want}: {t:?}");
        }
        assert!(t.iter().any(|x| x.starts_with("delay change (ps), solid lines at")), "{t:?}");
        assert!(t.iter().any(|x| x.starts_with("ln leakage change (ps), bold lines at")), "{t:?}");
        assert!(svg.len() < 60_000, "{} bytes", svg.len());
    }

    #[test]
    fn labels_do_not_overlap() {
        let (_, d) = render(&plane()).unwrap();
        assert!(d.labels.len() >= 4, "{:?}", d.labels);
        for (a, la) in d.labels.iter().enumerate() {
            for lb in &d.labels[a + 1..] {
                let (pa, pb) = (la.3, lb.3);
                let apart = (pa.0 - pb.0).abs() as f64 > 0.62 * 11.3 * (la.2.len() + lb.2.len()) as f64 / 2.0 + 6.0 || (pa.1 - pb.1).abs() as f64 > 14.0;
                assert!(apart, "{la:?} {lb:?}");
            }
        }
    }

    /// The contour labels written in a field's colour.
    fn labels_in(svg: &str, colour: &str) -> Vec<String> {
        let mut out = Vec::new();
        for (el, t) in elements(svg, "text").into_iter().zip(texts(svg)) {
            if attr(el, "fill") == Some(colour) {
                out.push(t);
            }
        }
        out
    }

    #[test]
    fn the_zero_label_is_there_exactly_when_the_values_span_zero() {
        let r = (-1.0, 1.0);
        for (shift, spans) in [(0.0, true), (0.5, true), (-1.9, true), (3.0, false), (-3.0, false)] {
            // Levels without 0: it is added when the values span it.
            let f = field("delay change", LineStyle::Solid, 11, r, r, vec![-2.5, 2.5], move |x, y| x - y + shift);
            let (svg, d) = render(&plot(r, r, vec![f])).unwrap();
            let zero_labels = labels_in(&svg, BLUE_HEX).iter().filter(|t| *t == "0").count();
            assert_eq!(zero_labels, spans as usize, "shift {shift}");
            assert_eq!(d.labels.iter().any(|l| l.1 == 0.0), spans, "shift {shift}");
        }
    }

    #[test]
    fn a_field_with_no_level_in_range_says_so() {
        let r = (0.0, 1.0);
        let f = field("ln leakage change", LineStyle::Bold, 5, r, r, vec![5.0, 6.0], |x, y| x + y);
        let (svg, d) = render(&plot(r, r, vec![f])).unwrap();
        well_formed(&svg).unwrap();
        assert!(plot_lines(&svg, &d, BLUE_HEX, 3).is_empty());
        assert!(d.labels.is_empty());
        assert!(texts(&svg).iter().any(|t| t == "ln leakage change (ps), bold lines: no contour in range (values 0 to 2)"), "{:?}", texts(&svg));
    }

    /// Min and max of the axes and of the values must not change places:
    /// a level near the low end of x (or y) must be drawn near the left (or
    /// bottom) of the plot, for a field rising either way.
    #[test]
    fn lines_are_where_the_values_are() {
        // Ranges away from 0 on both axes, so that no 0 line is added.
        let (xr, yr) = ((2.0, 12.0), (3.0, 13.0));
        let cases: Vec<(Box<dyn Fn(f64, f64) -> f64>, f64, &str)> = vec![
            (Box::new(|x, _| x), 4.0, "x"),
            (Box::new(|x, _| 14.0 - x), 10.0, "x"),
            (Box::new(|_, y| y), 5.0, "y"),
            (Box::new(|_, y| -y), -5.0, "y"),
        ];
        for (z, level, axis) in cases {
            let f = field("f", LineStyle::Solid, 9, xr, yr, vec![level], z);
            let (svg, d) = render(&plot(xr, yr, vec![f])).unwrap();
            let lines = plot_lines(&svg, &d, BLUE_HEX, 1);
            assert_eq!(lines.len(), 1, "{lines:?}");
            // Every case puts the line at x = 4 (or y = 5): 20 % in from
            // the left (or up from the bottom).
            let want = to_px(&d, xr, yr, 4.0, 5.0);
            for q in &lines[0] {
                let got = if axis == "x" { q.0 } else { q.1 };
                let w = if axis == "x" { want.0 } else { want.1 };
                assert!((got - w).abs() <= 1.5, "level {level} on {axis}: {q:?} vs {want:?}");
            }
        }
        // A field whose minimum is at one corner, then at the opposite one:
        // the line x + y = 4 (value 4, or 20 - 4) cuts off the lower-left
        // corner.
        let r = (0.0, 10.0);
        for (z, level) in [(Box::new(|x: f64, y: f64| x + y) as Box<dyn Fn(f64, f64) -> f64>, 4.0), (Box::new(|x: f64, y: f64| 20.0 - x - y), 16.0)] {
            let f = field("f", LineStyle::Solid, 11, r, r, vec![level], z);
            let (svg, d) = render(&plot(r, r, vec![f])).unwrap();
            let lines = plot_lines(&svg, &d, BLUE_HEX, 1);
            assert_eq!(lines.len(), 1);
            let a = to_px(&d, r, r, 0.0, 4.0);
            let b = to_px(&d, r, r, 4.0, 0.0);
            let near = |p: (f64, f64), q: &(f64, f64)| (p.0 - q.0).abs() <= 1.5 && (p.1 - q.1).abs() <= 1.5;
            assert!(lines[0].iter().any(|q| near(a, q)) && lines[0].iter().any(|q| near(b, q)), "level {level}: {:?} want {a:?} {b:?}", lines[0]);
        }
    }

    #[test]
    fn refusals_name_the_fault() {
        let ok = plane();
        assert!(contour_svg(&ok).is_ok());
        let cases: Vec<(Box<dyn Fn(&mut ContourPlot)>, &str)> = vec![
            (Box::new(|p| p.fields[0].values[7] = f64::NAN), "column 7, row 0"),
            (Box::new(|p| p.fields[1].values[30] = f64::INFINITY), "is not finite"),
            (Box::new(|p| p.fields[0].values.pop().map(|_| ()).unwrap()), "440 values for 21 x 21"),
            (Box::new(|p| {
                p.fields[0].nx = 1;
                p.fields[0].ny = 441;
            }), "at least 2 x 2"),
            (Box::new(|p| {
                p.fields[0].nx = 441;
                p.fields[0].ny = 1;
            }), "at least 2 x 2"),
            (Box::new(|p| p.x_range = (1.0, 1.0)), "x range (1, 1) is empty or inverted"),
            (Box::new(|p| p.y_range = (1.0, -1.0)), "y range (1, -1) is empty or inverted"),
            (Box::new(|p| p.x_range = (f64::NAN, 1.0)), "not finite"),
            (Box::new(|p| p.fields.clear()), "no field"),
            (Box::new(|p| p.fields[0].levels.push(f64::NAN)), "level NaN"),
            (Box::new(|p| p.markers.push(Marker { x: 1.5, y: 0.0, kind: MarkerKind::CheckPoint })), "outside the plot's ranges"),
        ];
        for (k, (spoil, want)) in cases.iter().enumerate() {
            let mut p = ok.clone();
            spoil(&mut p);
            let e = contour_svg(&p).expect_err(&format!("case {k}"));
            assert!(e.contains(want), "case {k}: {e}");
        }
    }
}
