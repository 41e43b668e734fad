//! Error histograms per arc class as SVG: the distribution of error /
//! allowed ratios over the same bins as the text histogram the accuracy
//! gates write (validate::compare::histogram), one panel per class, the limit
//! drawn as a line and every bin's count written above its bar.
use super::{draw_err, short_number, PALETTE};
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};

/// The bins' upper edges, as in validate::compare::histogram: bin k holds the
/// ratios r with r <= edge k and above edge k - 1; the last bin holds every
/// ratio above the last edge and any ratio that is not a number (a
/// comparison with NaN is false there too).
pub const RATIO_BIN_EDGES: [f64; 5] = [0.05, 0.1, 0.2, 0.5, 1.0];

/// The bins' names under their bars.
pub const RATIO_BIN_LABELS: [&str; 6] = ["≤0.05", "≤0.10", "≤0.20", "≤0.50", "≤1.00", ">1.00"];

/// The bin of a ratio (0 ..= RATIO_BIN_EDGES.len()).
pub fn ratio_bin(r: f64) -> usize {
    RATIO_BIN_EDGES.iter().position(|e| r <= *e).unwrap_or(RATIO_BIN_EDGES.len())
}

/// The count of each bin.
pub fn ratio_counts(ratios: &[f64]) -> [usize; 6] {
    let mut c = [0usize; 6];
    for r in ratios {
        c[ratio_bin(*r)] += 1;
    }
    c
}

const PANEL_W: u32 = 320;
const PANEL_H: u32 = 230;
const HEADER_H: u32 = 58;

/// One SVG with one panel per class: bars of the ratio counts, the count
/// above each bar, bars past the limit in red and the limit as a red line.
/// `limit_ratio` must be one of RATIO_BIN_EDGES (the gates' limit is 1: the
/// ratio's denominator is the allowed error); no class, or a limit that is
/// not a bin edge, is an error. A class with no ratio gets a panel that says
/// so.
pub fn histogram_svg(title: &str, classes: &[(String, Vec<f64>)], limit_ratio: f64) -> Result<String, String> {
    if classes.is_empty() {
        return Err(format!("histogram '{title}': no class to draw"));
    }
    let limit_bin = RATIO_BIN_EDGES.iter().position(|e| *e == limit_ratio).ok_or_else(|| {
        format!("histogram '{title}': limit ratio {limit_ratio} is not a bin edge ({})", RATIO_BIN_EDGES.iter().map(|e| short_number(*e)).collect::<Vec<_>>().join(", "))
    })?;
    let cols = classes.len().min(3);
    let rows = classes.len().div_ceil(cols);
    let (w, h) = (PANEL_W * cols as u32, HEADER_H + PANEL_H * rows as u32);
    let mut buf = String::new();
    {
        let e = draw_err::<DrawingAreaErrorKind<std::io::Error>>(title);
        let root = SVGBackend::with_string(&mut buf, (w, h)).into_drawing_area();
        root.fill(&WHITE).map_err(&e)?;
        let (header, body) = root.split_vertically(HEADER_H);
        let centre = Pos::new(HPos::Center, VPos::Top);
        header.draw(&Text::new(title.to_string(), (w as i32 / 2, 8), TextStyle::from(("sans-serif", 20).into_font()).pos(centre))).map_err(&e)?;
        let sub = format!("error / allowed per item; the red line is the limit (ratio {}), red bars are past it", short_number(limit_ratio));
        header.draw(&Text::new(sub, (w as i32 / 2, 34), TextStyle::from(("sans-serif", 15).into_font()).pos(centre))).map_err(&e)?;
        for ((class, ratios), panel) in classes.iter().zip(body.split_evenly((rows, cols))) {
            let counts = ratio_counts(ratios);
            let odd = ratios.iter().filter(|r| !r.is_finite()).count();
            let caption = match (ratios.len(), odd) {
                (0, _) => format!("{class} (no values)"),
                (n, 0) => format!("{class} ({n} values)"),
                (n, k) => format!("{class} ({n} values, {k} not finite: past the limit)"),
            };
            let top = counts.iter().copied().max().unwrap_or(0).max(1) as f64 * 1.22;
            let mut chart = ChartBuilder::on(&panel)
                .caption(caption, ("sans-serif", 16))
                .margin(8)
                .x_label_area_size(26)
                .y_label_area_size(46)
                .build_cartesian_2d(0f64..6f64, 0f64..top)
                .map_err(&e)?;
            let int_fmt = |v: &f64| if v.fract() == 0.0 { format!("{v:.0}") } else { String::new() };
            chart
                .configure_mesh()
                .disable_x_mesh()
                .x_labels(0)
                .y_labels(5)
                .y_label_formatter(&int_fmt)
                .light_line_style(TRANSPARENT)
                .bold_line_style(RGBColor(230, 230, 230))
                .label_style(("sans-serif", 13))
                .draw()
                .map_err(&e)?;
            let area = chart.plotting_area();
            let small = |hp: HPos, vp: VPos| TextStyle::from(("sans-serif", 14).into_font()).pos(Pos::new(hp, vp));
            for (k, c) in counts.iter().enumerate() {
                let x = k as f64;
                let past = k > limit_bin;
                let fill = if past { PALETTE[1] } else { PALETTE[0] };
                if *c > 0 {
                    area.draw(&Rectangle::new([(x + 0.12, 0.0), (x + 0.88, *c as f64)], fill.filled())).map_err(&e)?;
                }
                let count_style = if past && *c > 0 { small(HPos::Center, VPos::Bottom).color(&PALETTE[1]) } else { small(HPos::Center, VPos::Bottom) };
                area.draw(&(EmptyElement::at((x + 0.5, *c as f64)) + Text::new(c.to_string(), (0, -2), count_style))).map_err(&e)?;
                area.draw(&(EmptyElement::at((x + 0.5, 0.0)) + Text::new(RATIO_BIN_LABELS[k].to_string(), (0, 5), small(HPos::Center, VPos::Top)))).map_err(&e)?;
            }
            let xl = limit_bin as f64 + 1.0;
            area.draw(&PathElement::new(vec![(xl, 0.0), (xl, top)], PALETTE[1].stroke_width(2))).map_err(&e)?;
            if ratios.is_empty() {
                area.draw(&(EmptyElement::at((3.0, top / 2.0)) + Text::new("no written value", (0, 0), small(HPos::Center, VPos::Center)))).map_err(&e)?;
            }
        }
        root.present().map_err(&e)?;
    }
    Ok(buf)
}

#[cfg(test)]
mod tests {
    use super::super::svg_check::{attr, elements, texts, well_formed};
    use super::*;

    fn classes() -> Vec<(String, Vec<f64>)> {
        vec![("cell_rise".into(), vec![0.01, 0.04, 0.3, 0.99, 1.2]), ("leakage".into(), vec![0.2, 0.05]), ("timing_sense".into(), vec![])]
    }

    /// Bars are rects filled with the palette's first (within) or second
    /// (past the limit) colour.
    fn bars(svg: &str, colour: &str) -> usize {
        elements(svg, "rect").iter().filter(|r| attr(r, "fill") == Some(colour)).count()
    }

    #[test]
    fn bins_match_the_text_histogram() {
        // Edges exactly, just either side, zero, past the limit and values
        // that are not numbers.
        let mut r = vec![0.0, 1.0, 1.0 + 1e-12, f64::INFINITY, f64::NAN, 7.0];
        for e in RATIO_BIN_EDGES {
            r.extend([e, e * (1.0 - 1e-12), e * (1.0 + 1e-12)]);
        }
        let text = crate::validate::compare::histogram("t", &r);
        let counts = ratio_counts(&r);
        let text_counts: Vec<usize> = text.lines().skip(1).map(|l| l.split_whitespace().find_map(|w| w.parse::<usize>().ok().filter(|_| !w.contains('.'))).expect("a count")).collect();
        assert_eq!(text_counts, counts.to_vec(), "{text}");
        assert_eq!(text.lines().count(), 1 + RATIO_BIN_LABELS.len());
    }

    #[test]
    fn one_value_past_the_limit_is_in_the_last_bin() {
        let svg = histogram_svg("t", &[("cell_rise".into(), vec![0.01, 0.5, 1.0, 1.0001])], 1.0).unwrap();
        well_formed(&svg).unwrap();
        assert_eq!(ratio_counts(&[0.01, 0.5, 1.0, 1.0001]), [1, 0, 0, 1, 1, 1]);
        // One red bar (the past-limit bin), three within.
        assert_eq!(bars(&svg, "#B03A2E"), 1, "{svg}");
        assert_eq!(bars(&svg, "#1F4E9C"), 3);
        // The past-limit bar's count is written in red.
        let red_counts: Vec<&str> = elements(&svg, "text").into_iter().filter(|t| attr(t, "fill") == Some("#B03A2E")).collect();
        assert_eq!(red_counts.len(), 1, "{red_counts:?}");
        // Just inside: nothing past the limit, no red bar.
        let svg = histogram_svg("t", &[("cell_rise".into(), vec![0.01, 1.0])], 1.0).unwrap();
        assert_eq!(bars(&svg, "#B03A2E"), 0);
    }

    #[test]
    fn counts_labels_and_panels_are_written() {
        let svg = histogram_svg("held-out accuracy", &classes(), 1.0).unwrap();
        well_formed(&svg).unwrap();
        let t = texts(&svg);
        for want in ["cell_rise (5 values)", "leakage (2 values)", "timing_sense (no values)", "no written value", ">1.00", "≤0.05"] {
            assert!(t.iter().any(|x| x == want), "{want} missing: {t:?}");
        }
        // cell_rise counts: 2 0 0 1 1 1
        assert_eq!(ratio_counts(&classes()[0].1), [2, 0, 0, 1, 1, 1]);
        assert!(svg.len() < 60_000, "{} bytes", svg.len());
        // The limit line: one red 2-px polyline per panel.
        let red = elements(&svg, "polyline").into_iter().filter(|p| attr(p, "stroke") == Some("#B03A2E") && attr(p, "stroke-width") == Some("2")).count();
        assert_eq!(red, 3);
    }

    #[test]
    fn not_finite_ratios_count_past_the_limit_and_are_named() {
        let svg = histogram_svg("t", &[("leakage".into(), vec![f64::NAN, f64::INFINITY, 0.1])], 1.0).unwrap();
        assert!(texts(&svg).iter().any(|x| x == "leakage (3 values, 2 not finite: past the limit)"));
        assert_eq!(ratio_counts(&[f64::NAN, f64::INFINITY, 0.1]), [0, 1, 0, 0, 0, 2]);
    }

    #[test]
    fn refusals() {
        assert!(histogram_svg("t", &[], 1.0).unwrap_err().contains("no class"));
        for bad in [0.7, 2.0, f64::NAN, 0.0] {
            assert!(histogram_svg("t", &classes(), bad).unwrap_err().contains("not a bin edge"), "{bad}");
        }
    }

    #[test]
    fn a_lower_limit_marks_more_bins_past_it() {
        // Limit 0.5: bins <=1.00 and >1.00 are past it.
        let svg = histogram_svg("t", &[("c".into(), vec![0.3, 0.7, 2.0])], 0.5).unwrap();
        assert_eq!(bars(&svg, "#B03A2E"), 2);
        assert_eq!(bars(&svg, "#1F4E9C"), 1);
    }
}
