//! The deck templates (decks/*.sp, compiled in) and their `{{NAME}}` filling.

pub const CELL: &str = include_str!("../../decks/cell.sp");
pub const DELVTO: &str = include_str!("../../decks/delvto.sp");
pub const LEAKAGE: &str = include_str!("../../decks/leakage.sp");
pub const ARC_POINT: &str = include_str!("../../decks/arc_point.sp");
pub const DEVICE_CURRENTS: &str = include_str!("../../decks/device_currents.sp");
pub const HOLD_POINT: &str = include_str!("../../decks/hold_point.sp");
pub const LATCH_EDGE_POINT: &str = include_str!("../../decks/latch_edge_point.sp");
pub const LATCH_HOLD_POINT: &str = include_str!("../../decks/latch_hold_point.sp");
pub const LATCH_CONSTRAINT_POINT: &str = include_str!("../../decks/latch_constraint_point.sp");
pub const LATCH_LEAKAGE: &str = include_str!("../../decks/latch_leakage.sp");
pub const LATCH_LEAKAGE_STATE: &str = include_str!("../../decks/latch_leakage_state.sp");

/// Replace every `{{KEY}}`. Panics on a placeholder left unfilled or a key
/// that the template does not use: both are programming errors in a deck.
pub fn fill(template: &str, vars: &[(&str, String)]) -> String {
    let mut out = template.to_string();
    for (k, v) in vars {
        let pat = format!("{{{{{k}}}}}");
        assert!(out.contains(&pat), "template has no {{{{{k}}}}}");
        out = out.replace(&pat, v);
    }
    if let Some(pos) = out.find("{{") {
        let end = out[pos..].find("}}").map(|e| pos + e + 2).unwrap_or(out.len());
        panic!("unfilled placeholder {} in deck template", &out[pos..end]);
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_every_placeholder() {
        assert_eq!(fill("a {{X}} b {{Y}} {{X}}", &[("X", "1".into()), ("Y", "2".into())]), "a 1 b 2 1");
    }

    #[test]
    #[should_panic(expected = "unfilled placeholder {{Y}}")]
    fn unfilled_placeholder_panics() {
        fill("a {{X}} {{Y}}", &[("X", "1".into())]);
    }
}
