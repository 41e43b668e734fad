//! SVG figures drawn with plotters' SVG backend: the pair-plane contour maps
//! of the paper "An Approach for Reducing Leakage Current Variation due to
//! Manufacturing Variability" (Fig. 6: delay-change contours as solid lines,
//! ln-leakage-change contours as bold lines) and the error histograms per
//! arc class that the accuracy gates also write as text.
//!
//! Text is written as SVG `<text>` elements by plotters' SVG backend; no font
//! file is read (plotters is built without its font features, so its layout
//! of text is an estimate; placement here leaves room for that).

pub mod contour;
pub mod histogram;

use plotters::prelude::*;

/// Line colours of the fields of a contour map and of the histogram bars,
/// chosen to read apart in print and on screen.
pub(crate) const PALETTE: [RGBColor; 4] = [RGBColor(0x1f, 0x4e, 0x9c), RGBColor(0xb0, 0x3a, 0x2e), RGBColor(0x2e, 0x7d, 0x32), RGBColor(0x6a, 0x1b, 0x9a)];

/// A number as a short label: up to four significant digits, trailing zeros
/// dropped, exponent form outside 1e-3 ..= 1e5; `-0` is written `0`.
pub fn short_number(v: f64) -> String {
    if v == 0.0 {
        return "0".into();
    }
    if !v.is_finite() {
        return format!("{v}");
    }
    let a = v.abs();
    if !(1e-3..1e5).contains(&a) {
        let s = format!("{v:.2e}");
        // 1.50e-4 -> 1.5e-4
        return match s.split_once('e') {
            Some((m, e)) => format!("{}e{e}", trim_zeros(m)),
            None => s,
        };
    }
    let digits = (3 - a.log10().floor() as i32).clamp(0, 6) as usize;
    trim_zeros(&format!("{v:.digits$}"))
}

fn trim_zeros(s: &str) -> String {
    if s.contains('.') {
        let t = s.trim_end_matches('0').trim_end_matches('.');
        if t == "-0" {
            "0".into()
        } else {
            t.into()
        }
    } else {
        s.into()
    }
}

/// A plotters drawing error as text.
pub(crate) fn draw_err<E: std::fmt::Display>(what: &str) -> impl Fn(E) -> String + '_ {
    move |e| format!("{what}: drawing failed: {e}")
}

/// Test helpers: a small stack parser that checks an SVG document is
/// well formed (every tag closed in order, one `svg` root, quoted
/// attributes, entities only `&name;` or `&#n;`), and readers of the
/// elements plotters writes.
#[cfg(test)]
pub(crate) mod svg_check {
    /// Ok(number of elements) when `s` is one well-formed `svg` element.
    pub fn well_formed(s: &str) -> Result<usize, String> {
        let b = s.as_bytes();
        let mut stack: Vec<String> = Vec::new();
        let mut roots = 0;
        let mut elements = 0;
        let mut i = 0;
        while i < b.len() {
            match b[i] {
                b'<' => {
                    if s[i..].starts_with("<?") {
                        i += s[i..].find("?>").ok_or("unclosed <? ?>")? + 2;
                        continue;
                    }
                    if s[i..].starts_with("<!--") {
                        i += s[i..].find("-->").ok_or("unclosed comment")? + 3;
                        continue;
                    }
                    if s[i..].starts_with("<!") {
                        i += s[i..].find('>').ok_or("unclosed <!")? + 1;
                        continue;
                    }
                    // Find the tag's end, skipping quoted attribute values.
                    let mut j = i + 1;
                    let mut quote: Option<u8> = None;
                    while j < b.len() {
                        match (quote, b[j]) {
                            (None, b'"') | (None, b'\'') => quote = Some(b[j]),
                            (Some(q), c) if c == q => quote = None,
                            (None, b'>') => break,
                            (None, b'<') => return Err(format!("'<' inside a tag at byte {j}")),
                            _ => {}
                        }
                        j += 1;
                    }
                    if j >= b.len() {
                        return Err(format!("tag at byte {i} never closed"));
                    }
                    let tag = &s[i + 1..j];
                    if let Some(name) = tag.strip_prefix('/') {
                        let name = name.trim();
                        let open = stack.pop().ok_or_else(|| format!("</{name}> with nothing open"))?;
                        if open != name {
                            return Err(format!("</{name}> closes <{open}>"));
                        }
                    } else {
                        let self_closing = tag.ends_with('/');
                        let body = tag.trim_end_matches('/');
                        let name: String = body.chars().take_while(|c| !c.is_whitespace()).collect();
                        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '-' || c == ':' || c == '_') {
                            return Err(format!("bad tag name '{name}'"));
                        }
                        check_attributes(&body[name.len()..])?;
                        elements += 1;
                        if stack.is_empty() {
                            roots += 1;
                            if name != "svg" {
                                return Err(format!("root element is <{name}>, not <svg>"));
                            }
                        }
                        if !self_closing {
                            stack.push(name);
                        }
                    }
                    i = j + 1;
                }
                b'&' => {
                    let end = s[i..].find(';').ok_or_else(|| format!("'&' without ';' at byte {i}"))?;
                    let ent = &s[i + 1..i + end];
                    let ok = ["lt", "gt", "amp", "quot", "apos"].contains(&ent) || (ent.starts_with('#') && ent[1..].chars().all(|c| c.is_ascii_alphanumeric()));
                    if !ok {
                        return Err(format!("unknown entity &{ent};"));
                    }
                    i += end + 1;
                }
                _ => i += 1,
            }
        }
        if !stack.is_empty() {
            return Err(format!("unclosed: {}", stack.join(" > ")));
        }
        if roots != 1 {
            return Err(format!("{roots} root elements"));
        }
        Ok(elements)
    }

    fn check_attributes(mut a: &str) -> Result<(), String> {
        loop {
            a = a.trim_start();
            if a.is_empty() {
                return Ok(());
            }
            let eq = a.find('=').ok_or_else(|| format!("attribute without value: '{a}'"))?;
            let name = a[..eq].trim();
            if name.is_empty() || name.contains(char::is_whitespace) {
                return Err(format!("bad attribute name '{name}'"));
            }
            let rest = &a[eq + 1..];
            let q = rest.chars().next().ok_or("attribute value missing")?;
            if q != '"' && q != '\'' {
                return Err(format!("attribute {name} not quoted"));
            }
            let close = rest[1..].find(q).ok_or_else(|| format!("attribute {name} not closed"))?;
            a = &rest[close + 2..];
        }
    }

    /// The value of attribute `name` of an element's text `el`.
    pub fn attr<'a>(el: &'a str, name: &str) -> Option<&'a str> {
        let key = format!(" {name}=\"");
        let i = el.find(&key)? + key.len();
        let j = el[i..].find('"')?;
        Some(&el[i..i + j])
    }

    /// Every `<tag .../>` or `<tag ...>` opening of the document, as text.
    pub fn elements<'a>(s: &'a str, tag: &str) -> Vec<&'a str> {
        let open = format!("<{tag} ");
        let mut out = Vec::new();
        let mut from = 0;
        while let Some(k) = s[from..].find(&open) {
            let i = from + k;
            let j = i + s[i..].find('>').expect("tag closed");
            out.push(&s[i..=j]);
            from = j;
        }
        out
    }

    /// The points of every polyline with stroke `colour` and width `width`.
    pub fn polylines(s: &str, colour: &str, width: u32) -> Vec<Vec<(f64, f64)>> {
        elements(s, "polyline")
            .into_iter()
            .filter(|e| attr(e, "stroke") == Some(colour) && attr(e, "stroke-width") == Some(&width.to_string()))
            .map(|e| {
                attr(e, "points")
                    .expect("points")
                    .split_whitespace()
                    .map(|p| {
                        let (x, y) = p.split_once(',').expect("x,y");
                        (x.parse().expect("x"), y.parse().expect("y"))
                    })
                    .collect()
            })
            .collect()
    }

    /// The text content of every `<text>` element.
    pub fn texts(s: &str) -> Vec<String> {
        let mut out = Vec::new();
        let mut from = 0;
        while let Some(k) = s[from..].find("<text ") {
            let i = from + k;
            let j = i + s[i..].find('>').expect("tag closed") + 1;
            let end = j + s[j..].find("</text>").expect("text closed");
            out.push(s[j..end].trim().replace("&lt;", "<").replace("&gt;", ">").replace("&amp;", "&"));
            from = end;
        }
        out
    }
}

#[cfg(test)]
mod tests {
    use super::svg_check::well_formed;
    use super::*;

    #[test]
    fn short_numbers() {
        assert_eq!(short_number(0.0), "0");
        assert_eq!(short_number(-0.0), "0");
        assert_eq!(short_number(0.05), "0.05");
        assert_eq!(short_number(-2.5), "-2.5");
        assert_eq!(short_number(20.0), "20");
        assert_eq!(short_number(0.30000000000000004), "0.3");
        assert_eq!(short_number(1.5e-4), "1.5e-4");
        assert_eq!(short_number(123456.0), "1.23e5");
    }

    #[test]
    fn the_checker_refuses_broken_documents() {
        assert!(well_formed(r#"<svg a="1"><g><text x="0">a &amp; b</text></g><line x1="0"/></svg>"#).is_ok());
        for bad in [
            r#"<svg><g></svg>"#,
            r#"<svg><g></g>"#,
            r#"<svg></svg><svg></svg>"#,
            r#"<g></g>"#,
            r#"<svg a=1></svg>"#,
            r#"<svg a="1></svg>"#,
            r#"<svg><text>a & b</text></svg>"#,
            r#"<svg><g></h></svg>"#,
            r#"<svg><g"#,
        ] {
            assert!(well_formed(bad).is_err(), "{bad}");
        }
    }
}
