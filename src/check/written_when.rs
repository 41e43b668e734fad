//! Every written `when` against the states the entries gate itself put the
//! cell in. The gate names each state by what its deck did, not by the
//! cell description's `when` strings: a leakage state by the levels its
//! deck applied (a latch's by its write sequence) and the output level it
//! read back; a holding vector by the levels applied while the pin toggled
//! and the output level it saw hold; an arc by the levels applied and the
//! output level read just before the pin's edge, the output then moving
//! (independent.rs, `Levels`, `PinSeen`). Each written `when` (Liberty's
//! boolean syntax, read by cells::function) is then evaluated on those
//! states:
//! - a leakage_power `when` must hold in at least one state the gate wrote
//!   and read back (else it names a state the cell cannot hold), and each
//!   such state must be named by exactly one written group;
//! - an input pin's internal_power `when` must hold under at least one
//!   vector the gate saw the output hold while that pin toggled, and under
//!   none it saw the pin's toggling move the output; each holding vector
//!   the gate saw must be named by exactly one written group of the pin.
//!
//! Two written libraries whose values all agree can differ here alone: a
//! latch state written `!D&GATE&Q` (with the enable high the output is the
//! data, so no such state exists) or the data's hidden power written
//! `GATE&Q` (with the enable high the data moves the output).
use super::independent::{state_name, Independent, Levels, PinSeen};
use crate::cells::function::Expr;
use crate::liberty::{Cell, InternalPower, LeakagePower};

/// The levels of a state's name ("!D&GATE&!Q": a conjunction of pins and
/// inverted pins, the form `state_name` writes); anything else is an error.
pub fn levels_of(name: &str) -> Result<Levels, String> {
    fn walk(e: &Expr, out: &mut Levels) -> Result<(), String> {
        match e {
            Expr::Var(p) => out.push((p.clone(), true)),
            Expr::Not(a) => match a.as_ref() {
                Expr::Var(p) => out.push((p.clone(), false)),
                _ => return Err("an inverted term that is not a pin".into()),
            },
            Expr::And(a, b) => {
                walk(a, out)?;
                walk(b, out)?;
            }
            _ => return Err("not a conjunction of pins".into()),
        }
        Ok(())
    }
    let e = Expr::parse(name)?;
    let mut out = Levels::new();
    walk(&e, &mut out).map_err(|m| format!("state \"{name}\": {m}"))?;
    for (k, (p, _)) in out.iter().enumerate() {
        if out[..k].iter().any(|(q, _)| q == p) {
            return Err(format!("state \"{name}\": pin {p} twice"));
        }
    }
    Ok(out)
}

/// The value of a written `when` in a state: no `when` holds everywhere; a
/// `when` that cannot be read, or that reads a pin the state has no level
/// for, is an error naming it.
pub fn holds_in(when: Option<&str>, levels: &[(String, bool)]) -> Result<bool, String> {
    let Some(w) = when else { return Ok(true) };
    let e = Expr::parse(w).map_err(|m| m.lines().next().unwrap_or("cannot read it").to_string())?;
    e.eval(&|p: &str| levels.iter().find(|(q, _)| q == p).map(|(_, h)| *h)).map_err(|m| format!("when \"{w}\": {m}"))
}

/// The items among `items` (each with its levels) in which a written
/// `when` holds, or the first reason it cannot be judged.
fn where_holds<'a, T>(when: Option<&str>, items: &[&'a T], levels: impl Fn(&T) -> &[(String, bool)]) -> Result<Vec<&'a T>, String> {
    let mut hits = Vec::new();
    for s in items {
        if holds_in(when, levels(s))? {
            hits.push(*s);
        }
    }
    Ok(hits)
}

/// The one written group among `whens` that names the state `levels`: an
/// error when none does, or more than one.
fn the_one<'a, T>(groups: &'a [T], when: impl Fn(&T) -> Option<&str>, levels: &[(String, bool)], what: &str) -> Result<&'a T, String> {
    let hits: Vec<&T> = groups.iter().filter(|g| holds_in(when(g), levels) == Ok(true)).collect();
    match hits.as_slice() {
        [one] => Ok(*one),
        [] => Err(format!("no written {what} group's `when` holds in state {}", state_name(levels))),
        many => Err(format!("{} written {what} groups' `when`s hold in state {} ({})", many.len(), state_name(levels), many.iter().map(|g| format!("\"{}\"", when(g).unwrap_or("(none)"))).collect::<Vec<_>>().join(", "))),
    }
}

/// The written leakage_power group of a state the gate named (`state`, as
/// `state_name` writes it).
pub fn leakage_group<'a>(cell: &'a Cell, state: &str) -> Result<&'a LeakagePower, String> {
    the_one(&cell.leakage_power, |g| g.when.as_deref(), &levels_of(state)?, "leakage_power")
}

/// The written internal_power group of input pin `pin` under a holding
/// vector the gate named (`vector`, as `state_name` writes it; empty for
/// none).
pub fn input_power_group<'a>(cell: &'a Cell, pin: &str, vector: &str) -> Result<&'a InternalPower, String> {
    let p = cell.pin(pin).ok_or_else(|| format!("cell {}: no pin {pin}", cell.name))?;
    let levels = if vector.is_empty() { Levels::new() } else { levels_of(vector)? };
    the_one(&p.internal_power, |g| g.when.as_deref(), &levels, &format!("internal_power of pin {pin}"))
}

/// One judged `when` (or one state the gate saw that the written `when`s
/// must name once).
#[derive(Clone, Debug, PartialEq)]
pub struct WhenFinding {
    /// "leakage_power", or "<pin> internal_power" for an input pin.
    pub group: String,
    /// The written `when` judged, or the gate's state that must be named.
    pub when: Option<String>,
    pub pass: bool,
    pub reason: String,
}

impl WhenFinding {
    fn new(group: &str, when: Option<&str>, pass: bool, reason: String) -> WhenFinding {
        WhenFinding { group: group.to_string(), when: when.map(str::to_string), pass, reason }
    }
}

/// The states the gate saw, listed for a reason.
fn listed(states: &[&Levels]) -> String {
    if states.is_empty() {
        "none".into()
    } else {
        states.iter().map(|l| state_name(l)).collect::<Vec<_>>().join(", ")
    }
}

/// Each written leakage_power `when` against the leakage states the gate
/// wrote and read back, then each of those states against the written
/// `when`s (named by exactly one).
fn leakage_findings(cell: &Cell, ind: &Independent) -> Vec<WhenFinding> {
    let mut out = Vec::new();
    let seen: Vec<&Levels> = ind.leakage.iter().map(|l| &l.levels).collect();
    for g in &cell.leakage_power {
        let w = g.when.as_deref();
        let (err, hits) = match where_holds(w, &seen, |l| l.as_slice()) {
            Ok(h) => (None, h),
            Err(e) => (Some(e), Vec::new()),
        };
        out.push(match (err, hits.is_empty()) {
            (Some(e), _) => WhenFinding::new("leakage_power", w, false, format!("cannot be judged: {e}")),
            (None, true) => WhenFinding::new("leakage_power", w, false, format!("names a state the cell cannot hold: none of the {} states the gate wrote and read back satisfies it ({})", seen.len(), listed(&seen))),
            (None, false) => WhenFinding::new("leakage_power", w, true, format!("holds in {}", listed(&hits))),
        });
    }
    for s in &seen {
        let name = state_name(s);
        out.push(match the_one(&cell.leakage_power, |g| g.when.as_deref(), s, "leakage_power") {
            Ok(_) => WhenFinding::new("leakage_power", Some(&name), true, "the state is named by one written `when`".into()),
            Err(e) => WhenFinding::new("leakage_power", Some(&name), false, format!("a state the gate wrote and read back: {e}")),
        });
    }
    out
}

/// Each written internal_power `when` of input pin `pin` against what the
/// gate saw that pin's toggling do, then each holding vector it saw against
/// the written `when`s.
fn input_pin_findings(cell: &Cell, pin: &str, ind: &Independent, output: &str) -> Vec<WhenFinding> {
    let mut out = Vec::new();
    let group = format!("{pin} internal_power");
    let seen: Vec<&PinSeen> = ind.pin_seen.iter().filter(|s| s.pin == pin).collect();
    let groups: &[InternalPower] = cell.pin(pin).map(|p| p.internal_power.as_slice()).unwrap_or(&[]);
    for g in groups {
        let w = g.when.as_deref();
        let (err, hits) = match where_holds(w, &seen, |s| s.levels.as_slice()) {
            Ok(h) => (None, h),
            Err(e) => (Some(e), Vec::new()),
        };
        let moved: Vec<&PinSeen> = hits.iter().copied().filter(|s| s.moves).collect();
        let held: Vec<&Levels> = hits.iter().filter(|s| !s.moves).map(|s| &s.levels).collect();
        let holding: Vec<&Levels> = seen.iter().filter(|s| !s.moves).map(|s| &s.levels).collect();
        out.push(if let Some(e) = err {
            WhenFinding::new(&group, w, false, format!("cannot be judged: {e}"))
        } else if let Some(m) = moved.first() {
            WhenFinding::new(&group, w, false, format!("under it the toggling of {pin} moves {output}: it holds in {} ({}), where the gate saw {output} follow {pin}", state_name(&m.levels), m.deck))
        } else if held.is_empty() {
            WhenFinding::new(&group, w, false, format!("names a state the cell cannot hold while {pin} toggles: none of the {} vectors under which the gate saw {output} hold satisfies it ({})", holding.len(), listed(&holding)))
        } else {
            WhenFinding::new(&group, w, true, format!("holds in {}", listed(&held)))
        });
    }
    for s in seen.iter().filter(|s| !s.moves) {
        let name = state_name(&s.levels);
        out.push(match the_one(groups, |g| g.when.as_deref(), &s.levels, &format!("internal_power of pin {pin}")) {
            Ok(_) => WhenFinding::new(&group, Some(&name), true, "the holding vector is named by one written `when`".into()),
            Err(e) => WhenFinding::new(&group, Some(&name), false, format!("a vector under which the gate saw {output} hold while {pin} toggled ({}): {e}", s.deck)),
        });
    }
    out
}

/// Each `when` of the output's timing and internal_power groups (an arc:
/// related_pin P) must hold in at least one vector under which the decks
/// saw P's toggling move the output (a group without `when` holds in
/// every one). Their values are still looked up by related_pin and `when`.
fn arc_findings(cell: &Cell, output: &str, ind: &Independent) -> Vec<WhenFinding> {
    let Some(out_pin) = cell.pin(output) else { return vec![WhenFinding::new(&format!("{output} pin"), None, false, format!("cell {} has no pin {output}", cell.name))] };
    let groups = out_pin.timing.iter().map(|t| (t.related_pin.as_str(), "timing", t.when.as_deref())).chain(out_pin.internal_power.iter().map(|p| (p.related_pin.as_deref().unwrap_or(""), "internal_power", p.when.as_deref())));
    let mut out = Vec::new();
    for (pin, kind, w) in groups {
        let group = format!("arc {pin} {kind}");
        let moved: Vec<&Levels> = ind.pin_seen.iter().filter(|s| s.pin == pin && s.moves).map(|s| &s.levels).collect();
        let (err, hits) = match where_holds(w, &moved, |l| l.as_slice()) {
            Ok(h) => (None, h),
            Err(e) => (Some(e), Vec::new()),
        };
        out.push(match (err, hits.is_empty()) {
            (Some(e), _) => WhenFinding::new(&group, w, false, format!("cannot be judged: {e}")),
            (None, true) => WhenFinding::new(&group, w, false, format!("names no vector under which the decks saw {pin}'s toggling move {output} ({})", listed(&moved))),
            (None, false) => WhenFinding::new(&group, w, true, format!("holds in {}", listed(&hits))),
        });
    }
    out
}

/// Every written leakage_power `when`, every input pin's internal_power
/// `when` and every arc's `when` of `cell` against the states of `ind`,
/// and each leakage state and holding vector against the written `when`s.
/// `inputs` are the cell's input pins, `output` its output.
pub fn when_findings(cell: &Cell, inputs: &[&str], output: &str, ind: &Independent) -> Vec<WhenFinding> {
    let mut out = leakage_findings(cell, ind);
    for p in inputs {
        out.extend(input_pin_findings(cell, p, ind, output));
    }
    out.extend(arc_findings(cell, output, ind));
    out
}

/// One miss of the `when` check: cell, group and `when` first, then why.
pub fn when_line(cell: &str, f: &WhenFinding) -> String {
    let w = f.when.as_deref().map_or("(no when)".to_string(), |w| format!("\"{w}\""));
    format!("miss: {cell} {} when {w}: {}", f.group, f.reason)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lv(s: &str) -> Levels {
        levels_of(s).unwrap()
    }

    #[test]
    fn state_names_read_back_and_anything_else_is_refused() {
        assert_eq!(lv("!D&GATE&!Q"), vec![("D".to_string(), false), ("GATE".to_string(), true), ("Q".to_string(), false)]);
        assert_eq!(state_name(&lv("!D&GATE&!Q")), "!D&GATE&!Q");
        for bad in ["A|B", "!(A&B)", "A^B", "A&!A", "A&&B", ""] {
            assert!(levels_of(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn a_when_is_evaluated_on_the_levels_and_an_unknown_pin_is_an_error() {
        let s = lv("!D&GATE&!Q");
        assert_eq!(holds_in(Some("!D&GATE&!Q"), &s), Ok(true));
        assert_eq!(holds_in(Some("GATE&!Q"), &s), Ok(true));
        assert_eq!(holds_in(Some("!D&GATE&Q"), &s), Ok(false));
        assert_eq!(holds_in(Some("(!D) GATE"), &s), Ok(true), "Liberty's other spellings of AND");
        assert_eq!(holds_in(None, &s), Ok(true));
        assert!(holds_in(Some("!D&&GATE"), &s).is_err());
        assert!(holds_in(Some("CLK&GATE"), &s).unwrap_err().contains("pin CLK"));
    }

    // ---- the check on written libraries, against the states the decks
    // named (the mock records of a well-behaved run of each deck)

    use crate::cells;
    use crate::check::independent::{independent_values, latch::latch_values};

    /// What the entries gate's decks would name for `name` on a
    /// well-behaved run (their mock records).
    fn seen(name: &str) -> Independent {
        let def = cells::find(name).unwrap();
        if def.latch.is_some() {
            let s = crate::check::independent::latch::tests::setup();
            return latch_values(&s, def, &crate::check::independent::latch::tests::records(&s)).unwrap();
        }
        let s = crate::check::independent::tests::setup_for(name);
        independent_values(&s, def, &crate::check::independent::tests::records(&s)).unwrap()
    }

    /// The Liberty the writer gives for `name`, read back as a tool reads it.
    fn written(name: &str) -> Cell {
        let def = cells::find(name).unwrap();
        crate::check::sim_gates::tests::written_and_read(def, &crate::check::sim_gates::tests::distinct_result(def))
    }

    fn judge(name: &str, cell: &Cell) -> Vec<WhenFinding> {
        let def = cells::find(name).unwrap();
        when_findings(cell, &def.inputs, def.output, &seen(name))
    }

    fn misses(f: &[WhenFinding]) -> Vec<String> {
        f.iter().filter(|f| !f.pass).map(|f| format!("{} {}", f.group, f.when.as_deref().unwrap_or("-"))).collect()
    }

    /// The input-pin groups of `pin` with `from` as their `when` get `to`.
    fn rewrite_input_when(cell: &mut Cell, pin: &str, from: &str, to: &str) {
        let g = cell.pins.iter_mut().find(|p| p.name == pin).unwrap().internal_power.iter_mut().find(|g| g.when.as_deref() == Some(from)).unwrap_or_else(|| panic!("no {pin} when {from}"));
        g.when = Some(to.to_string());
    }

    /// Q's literal inverted in a state's name.
    fn q_inverted(w: &str) -> String {
        if let Some(rest) = w.strip_suffix("&!Q") {
            format!("{rest}&Q")
        } else {
            format!("{}&!Q", w.strip_suffix("&Q").unwrap())
        }
    }

    /// The library as written passes, for the latch and for combinational
    /// cells with and without holding vectors: every written `when` holds in
    /// a state the decks saw, and every state they saw is named once.
    #[test]
    fn a_correct_library_passes() {
        for name in ["dlxtp_1", "o21ai_1", "nand2_1", "mux2i_1", "inv_4", "xnor2_1"] {
            let f = judge(name, &written(name));
            assert!(misses(&f).is_empty(), "{name}: {:#?}", f.iter().filter(|f| !f.pass).collect::<Vec<_>>());
            let def = cells::find(name).unwrap();
            // Each written leakage `when` and each state seen, each written
            // input-pin `when` and each holding vector seen, each arc's
            // timing and internal_power `when`.
            assert_eq!(f.len(), 2 * def.leakage_states().len() + 2 * def.holds().len() + 2 * def.arcs().len(), "{name}");
        }
    }

    /// The first planted change: Q inverted in every latch state's `when`.
    /// Every value would still be judged against a state of the same name;
    /// here the states with the enable high ("!D&GATE&Q", "D&GATE&!Q") name
    /// states a transparent latch cannot hold, and fail by name.
    #[test]
    fn q_inverted_in_every_latch_state_fails_naming_the_when() {
        let mut cell = written("dlxtp_1");
        for g in cell.leakage_power.iter_mut() {
            g.when = Some(q_inverted(g.when.as_deref().unwrap()));
        }
        let f = judge("dlxtp_1", &cell);
        let bad = misses(&f);
        for w in ["!D&GATE&Q", "D&GATE&!Q"] {
            let m = f.iter().find(|x| x.when.as_deref() == Some(w) && !x.pass).unwrap_or_else(|| panic!("{w} not failed: {bad:?}"));
            assert!(m.reason.starts_with("names a state the cell cannot hold"), "{}", m.reason);
            assert!(when_line("dlxtp_1", m).starts_with(&format!("miss: dlxtp_1 leakage_power when \"{w}\": names a state the cell cannot hold")));
        }
        // The gate's own states with the enable high are named by no
        // written group.
        for w in ["!D&GATE&!Q", "D&GATE&Q"] {
            assert!(f.iter().any(|x| x.when.as_deref() == Some(w) && !x.pass && x.reason.contains("no written leakage_power group")), "{w}: {bad:?}");
        }
        // The states with the enable low still exist under their swapped
        // names (each names another real state): those `when`s hold.
        assert!(f.iter().any(|x| x.when.as_deref() == Some("!D&!GATE&Q") && x.pass));
        assert_eq!(bad.len(), 4, "{bad:?}");
    }

    /// The second planted change: D's hidden power written `when :
    /// "GATE&Q"` in place of "!GATE&Q". With the enable high the data moves
    /// the output: the data arc's deck saw it, and no holding vector of D
    /// the decks saw has the enable high.
    #[test]
    fn hidden_power_under_an_open_enable_fails_naming_the_when() {
        let mut cell = written("dlxtp_1");
        rewrite_input_when(&mut cell, "D", "!GATE&Q", "GATE&Q");
        let f = judge("dlxtp_1", &cell);
        let m = f.iter().find(|x| x.when.as_deref() == Some("GATE&Q")).unwrap();
        assert!(!m.pass);
        assert!(m.reason.starts_with("under it the toggling of D moves Q: it holds in GATE&Q (the timing deck 'independent timing D'"), "{}", m.reason);
        assert!(when_line("dlxtp_1", m).starts_with("miss: dlxtp_1 D internal_power when \"GATE&Q\": under it the toggling of D moves Q"));
        // The holding vector the decks saw (!GATE&Q) is named by no group;
        // the rest pass.
        assert_eq!(misses(&f), vec!["D internal_power GATE&Q".to_string(), "D internal_power !GATE&Q".to_string()]);
    }

    /// A `when` that a pin of no state has, or that names a vector with the
    /// enable high but the output never moving under it, fails on its own
    /// reason: the enable's hidden power written for a state in which the
    /// enable's rise moves Q ("!D&Q"), and a `when` that names the toggling
    /// pin itself.
    #[test]
    fn a_when_under_which_the_pin_moves_the_output_or_that_reads_the_pin_fails() {
        let mut cell = written("dlxtp_1");
        rewrite_input_when(&mut cell, "GATE", "!D&!Q", "!D&Q");
        let f = judge("dlxtp_1", &cell);
        let m = f.iter().find(|x| x.when.as_deref() == Some("!D&Q")).unwrap();
        assert!(!m.pass && m.reason.contains("under it the toggling of GATE moves Q"), "{}", m.reason);
        let mut cell = written("dlxtp_1");
        rewrite_input_when(&mut cell, "D", "!GATE&Q", "D&!GATE&Q");
        let f = judge("dlxtp_1", &cell);
        let m = f.iter().find(|x| x.group == "D internal_power" && x.when.as_deref() == Some("D&!GATE&Q")).unwrap();
        assert!(!m.pass && m.reason.contains("cannot be judged") && m.reason.contains("pin D"), "{}", m.reason);
        // A combinational cell: o21ai_1 A1's holding vector written as an
        // arc's side vector (A1 moves Y when !A2&B1).
        let mut cell = written("o21ai_1");
        rewrite_input_when(&mut cell, "A1", "A2&B1", "!A2&B1");
        let f = judge("o21ai_1", &cell);
        let m = f.iter().find(|x| x.when.as_deref() == Some("!A2&B1")).unwrap();
        assert!(!m.pass && m.reason.contains("under it the toggling of A1 moves Y"), "{}", m.reason);
    }

    /// A garbled written `when` fails, naming it; the rest pass.
    #[test]
    fn a_garbled_when_fails() {
        let mut cell = written("dlxtp_1");
        cell.leakage_power[2].when = Some("!D&&GATE&!Q".into());
        let f = judge("dlxtp_1", &cell);
        let m = f.iter().find(|x| x.when.as_deref() == Some("!D&&GATE&!Q")).unwrap();
        assert!(!m.pass && m.reason.starts_with("cannot be judged: cannot read Liberty function"), "{}", m.reason);
        let mut cell = written("o21ai_1");
        rewrite_input_when(&mut cell, "B1", "!A1&!A2", "!A1&(!A2");
        let f = judge("o21ai_1", &cell);
        assert!(f.iter().any(|x| x.when.as_deref() == Some("!A1&(!A2") && !x.pass && x.reason.starts_with("cannot be judged")));
    }

    /// One state wrong among several: the latch's "!D&GATE&!Q" alone
    /// written with Q inverted fails that `when`, and the state it should
    /// have named; every other `when` and state passes. The same for one
    /// combinational state (nand3_1, eight states).
    #[test]
    fn one_state_wrong_among_several_fails_alone() {
        let mut cell = written("dlxtp_1");
        let g = cell.leakage_power.iter_mut().find(|g| g.when.as_deref() == Some("!D&GATE&!Q")).unwrap();
        g.when = Some("!D&GATE&Q".into());
        let f = judge("dlxtp_1", &cell);
        assert_eq!(misses(&f), vec!["leakage_power !D&GATE&Q".to_string(), "leakage_power !D&GATE&!Q".to_string()]);
        assert_eq!(f.len() - 2, f.iter().filter(|x| x.pass).count());
        let mut cell = written("nand3_1");
        let g = cell.leakage_power.iter_mut().find(|g| g.when.as_deref() == Some("A&!B&C")).unwrap();
        g.when = Some("A&!B&C&!Y".into());
        let f = judge("nand3_1", &cell);
        assert_eq!(misses(&f), vec!["leakage_power A&!B&C&!Y".to_string(), "leakage_power A&!B&C&Y".to_string()]);
    }

    /// Two written groups for one state (a duplicate, or a `when` that
    /// holds in two states) leave that state named twice: a miss.
    #[test]
    fn a_state_named_twice_fails() {
        let mut cell = written("nand2_1");
        cell.leakage_power[1].when = Some("!A".into());
        let f = judge("nand2_1", &cell);
        let bad = misses(&f);
        // "!A" holds in !A&!B&Y and !A&B&Y: the first is then named by it and
        // by "!A&!B", twice; the second by it alone.
        assert_eq!(bad, vec!["leakage_power !A&!B&Y".to_string()]);
        assert!(f.iter().any(|x| !x.pass && x.reason.contains("2 written leakage_power groups' `when`s hold in state !A&!B&Y")), "{f:#?}");
    }

    /// An arc's `when` that names a vector under which the decks never saw
    /// the pin move the output (o21ai_1's B1 arc written under a holding
    /// vector of B1), or that cannot be read, fails; its value lookup is by
    /// name and would pass.
    #[test]
    fn an_arc_when_under_which_the_pin_never_moved_the_output_fails() {
        let mut cell = written("o21ai_1");
        let out = cell.pins.iter_mut().find(|p| p.name == "Y").unwrap();
        out.timing.iter_mut().find(|t| t.related_pin == "B1" && t.when.as_deref() == Some("A1&!A2")).unwrap().when = Some("!A1&!A2".into());
        out.internal_power.iter_mut().find(|t| t.related_pin.as_deref() == Some("B1") && t.when.as_deref() == Some("!A1&A2")).unwrap().when = Some("!A1&A2&".into());
        let f = judge("o21ai_1", &cell);
        assert_eq!(misses(&f), vec!["arc B1 timing !A1&!A2".to_string(), "arc B1 internal_power !A1&A2&".to_string()]);
        let m = f.iter().find(|x| !x.pass).unwrap();
        assert!(m.reason.starts_with("names no vector under which the decks saw B1's toggling move Y"), "{}", m.reason);
        // The latch's arcs have no `when`: each holds where its pin moved Q.
        assert!(misses(&judge("dlxtp_1", &written("dlxtp_1"))).is_empty());
    }
}
