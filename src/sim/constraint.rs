//! A latch's timing constraints, searched in rounds: setup_falling and
//! hold_falling of the data pin against the enable on the kit cell's
//! constraint grid (both edges of the data pin), and min_pulse_width of the
//! enable high on its one-variable grid.
//!
//! Each search has a bracket [lo, hi] (deck::constraint::bracket) in which
//! lo must fail and hi must pass; the first round of a search simulates
//! both ends (and, for setup, its reference probe) and a bracket that does
//! not hold is an error naming the cell, table, grid point and both ends,
//! never a default. At every point but the nominal one a search starts
//! from an inner bracket around the nominal value inside its seeded window
//! (Search::seeded), and where that does not hold, from the window's end on
//! the side that failed the check (Search::check). Every later round
//! simulates, for every search still open, one offset inside the bracket,
//! all of one (cell, point) in one deck (one ngspice process per cell and
//! point and round, through the pool and its cache), and keeps the part
//! whose ends still fail and pass. A search closes only when hi - lo is at
//! most RESOLUTION with lo failing and hi passing; one still open after
//! MAX_STEPS rounds of its own is an error. The value written is hi, the
//! least offset found to pass.
//!
//! Where the offset comes from (Search::plan, Search::propose): each
//! probe's records give, beside the verdict, a smooth quantity (observe,
//! `Margin`): for setup the D -> Q delay's excess over the reference
//! against its allowed excess, for hold Q's excursion toward the new value
//! against p % of VDD; on a failing probe whose output has not moved
//! (setup, min_pulse_width) Q's excursion toward the new value against
//! VDD/2, and on a failing hold probe whose output followed the data the
//! delay's excess over the reference (Quantity). Where both ends carry
//! the same quantity the next offset is the regula-falsi step between
//! them, with the Illinois rule (the end that stayed twice running has its
//! margin halved); else the line through the two nearest points of one
//! side, extended to the criterion; else, and wherever the last round's
//! estimate did not halve the bracket, the midpoint. An estimate is placed STRADDLE
//! past itself toward the farther end, so that where the nearer end is
//! within RESOLUTION the probe closes the bracket. Every proposal is held
//! within the radius around the midpoint that still closes the bracket
//! within bisection's count plus STEP_SLACK rounds (the projection of the
//! ITP method, Oliveira and Takahashi, ACM Trans. Math. Softw. 47 (1),
//! 2020), so a quantity that misleads costs at most STEP_SLACK rounds.
//!
//! Setup and hold of one data edge and grid point share one waveform (an
//! offset s of setup is the offset -s of hold, deck::constraint): they are
//! given one window (share_windows), a probe that is both searches' is
//! simulated once (same_transient), both bisect with one probe while
//! neither has an estimate (shared_mid), and a probe of one inside the
//! other's bracket narrows that one too. Each search still checks, and
//! closes, its own bracket.
//!
//! The criterion (judge), with p the header's violation_delay_degrade_pct
//! that the kit's own groups carry:
//! - setup: the output ends within p % of VDD of the new value, and its
//!   delay from the data's 50 % point (dq) is at most (1 + p/100) times dq
//!   of the search's reference probe (Tag::Ref: the data REF_BEYOND earlier
//!   than the full bracket's hi end, a probe of its own, so the hi end is
//!   judged against it like every other probe);
//! - hold: the output's excursion from the captured value stays below p %
//!   of VDD. A delay-degradation form has no delay to degrade here: with
//!   the hold kept the output never moves, so the glitch on it is the
//!   measure of a disturbed state;
//! - min_pulse_width: a full-swing pulse (both ramps of the table's slew
//!   reaching VDD and 0) after which the output ends within p % of VDD of
//!   the new value. The narrowest such pulse is the triangle of one full
//!   ramp up and one down (the bracket's lo end); where that one already
//!   passes, it is the value (the floor). The greater width of the two data
//!   edges is written.
use super::characterise::{NamedPoint, Setup};
use super::ngspice::JobLabel;
use super::pool::{Job, Pool};
use super::records::Records;
use crate::cells::CellDef;
use crate::deck::constraint::{bracket, constraint_deck, Entry, Kind, Probe, Tag, PROBE_QUANTITIES};
use crate::deck::Conditions;
use crate::point::Coded;
use crate::table::Table;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;

/// The searches stop when the bracket is this narrow (s).
pub const RESOLUTION: f64 = 0.5e-12;
/// Rounds a search may take after its bracket is checked beyond the
/// halvings that bisection needs on that bracket: every proposal is held
/// within the radius that keeps this bound (propose).
pub const STEP_SLACK: usize = 2;
/// Rounds a search may take after its bracket is checked, at most, counted
/// per search: a search still open then is an error. The widest bracket
/// here (two 1.5 ns slews, 6.3 ns) needs 14 halvings, and STEP_SLACK more.
pub const MAX_STEPS: usize = 16;
/// How far past an estimate a closing probe is placed (s): where an end
/// is within RESOLUTION - STRADDLE of the estimate, the probe goes
/// STRADDLE beyond it on the other side, so that it closes the bracket if
/// the estimate is off by less than that.
pub const STRADDLE: f64 = 0.15e-12;
/// A line through one side's points is drawn only where both margins are
/// at most this far from 0: e^3 = 20 times the criterion's quantity or a
/// twentieth of it (the logarithmic margins), a delay excess a third of
/// the allowed one (Follow). Beyond, the sweep at the nominal point
/// (the report, "Latch constraints at every design point") shows the
/// quantities flat or noisy.
pub const LINE_TRUST: f64 = 3.0;
/// The reference probe of a setup search sits this much beyond the full
/// bracket's hi end (s): the data long before the closing edge, and never
/// an offset the search itself probes.
pub const REF_BEYOND: f64 = 0.3e-9;

/// One setup or hold group of a pin, as Liberty writes it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ConstraintResult {
    pub pin: String,
    pub related_pin: String,
    /// setup_falling or hold_falling.
    pub timing_type: String,
    /// Over (related pin transition s, constrained pin transition s).
    pub rise_constraint: Table,
    pub fall_constraint: Table,
}

/// min_pulse_width of the enable high: one value per enable slew.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct MinPulseWidth {
    pub pin: String,
    pub related_output_pin: String,
    /// Over the pin's transition (index_1; index_2 empty): the greater of
    /// the two data edges.
    pub rise_constraint: Table,
    /// Each data edge's own width, for the record.
    pub data_rise: Table,
    pub data_fall: Table,
}

/// A latch's constraints at one design point.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CellConstraints {
    pub cell: String,
    pub point: Coded,
    pub violation_delay_degrade_pct: f64,
    pub constraints: Vec<ConstraintResult>,
    pub min_pulse_width: MinPulseWidth,
    /// Rounds of the run that made it (round 0 included; every point of a
    /// set runs in the same rounds) and the probes simulated for this point.
    pub rounds: usize,
    pub probes: usize,
    /// Searches seeded from the nominal value whose bracket did not hold
    /// there and was widened to the full one.
    #[serde(default)]
    pub widened: usize,
}


/// Which smooth quantity a margin is made of; margins of different
/// quantities are never put on one line.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Quantity {
    /// The criterion's own quantity: setup's delay excess over its
    /// reference, hold's excursion toward the new value.
    Criterion,
    /// On a failing probe whose output has not switched (setup,
    /// min_pulse_width): Q's excursion toward the new value against VDD/2,
    /// where the latch tips over.
    Approach,
    /// On a failing hold probe whose output followed the data: p % of the
    /// reference delay over the delay's excess over it, which falls to 0
    /// where the output stops following (the excess grows as 1 / distance
    /// there, so this is about a line).
    Follow,
}

/// A probe's smooth quantity, signed: above 0 on the failing side, at
/// most 0 on the passing side, 0 at the criterion (Approach: at the tip).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Margin {
    pub q: Quantity,
    pub m: f64,
}

/// What one probe found.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Observation {
    pub offset: f64,
    pub pass: bool,
    /// None where the quantity does not exist (an output that switched
    /// where it is measured unswitched, a delay not above its reference)
    /// or where its side disagrees with the verdict.
    pub margin: Option<Margin>,
}

/// One record of a probe: missing or not a number is an error naming it.
fn record(p: &Probe, recs: &Records, q: &str) -> Result<f64, String> {
    let k = format!("{}.{q}", p.id());
    let v = recs.get(&k).copied().ok_or_else(|| format!("record {k} is missing"))?;
    if !v.is_finite() {
        return Err(format!("record {k} is not a number ({v})"));
    }
    Ok(v)
}

/// The data's old and new levels of a probe.
fn levels(p: &Probe, vdd: f64) -> (f64, f64) {
    if p.entry.data_rise {
        (0.0, vdd)
    } else {
        (vdd, 0.0)
    }
}

/// Pass or fail of one probe from its records (see observe).
pub fn judge(p: &Probe, recs: &Records, reference_dq: Option<f64>, vdd: f64, degrade_pct: f64) -> Result<bool, String> {
    Ok(observe(p, recs, reference_dq, vdd, degrade_pct)?.pass)
}

/// Q's excursion toward the new value against VDD/2 (Quantity::Approach):
/// ln(VDD/2 / e), above 0 while e is below VDD/2.
fn approach(e: f64, vdd: f64) -> Option<Margin> {
    (e > 0.0 && e < 0.5 * vdd).then(|| Margin { q: Quantity::Approach, m: (0.5 * vdd / e).ln() })
}

/// The verdict and margin of one probe from its records. `reference_dq` is
/// the reference delay of the setup search of the same data edge and grid
/// point (required for setup; for hold it gives the Follow margin, and
/// without it there is none). A missing or non-numeric record is an error, never a
/// verdict. The margins are logarithms because the quantities grow about
/// exponentially toward the latch's tipping point (a sweep at the nominal
/// point, the report's "Latch constraints at every design point"),
/// which a line in the logarithm follows.
pub fn observe(p: &Probe, recs: &Records, reference_dq: Option<f64>, vdd: f64, degrade_pct: f64) -> Result<Observation, String> {
    let (old, new) = levels(p, vdd);
    let tol = degrade_pct / 100.0 * vdd;
    let (end, vmax, vmin) = (record(p, recs, "v_end")?, record(p, recs, "v_max")?, record(p, recs, "v_min")?);
    let toward_new = if p.entry.data_rise { vmax - old } else { old - vmin };
    let (pass, margin) = match p.entry.kind {
        Kind::Setup => {
            let reference = reference_dq.ok_or_else(|| format!("{}: no reference delay to judge a setup probe against", p.id()))?;
            let dq = record(p, recs, "dq")?;
            let switched = (end - new).abs() <= tol;
            let allowed = degrade_pct / 100.0 * reference;
            let margin = if switched {
                (dq > reference).then(|| Margin { q: Quantity::Criterion, m: ((dq - reference) / allowed).ln() })
            } else {
                approach(toward_new, vdd)
            };
            (switched && dq <= reference + allowed, margin)
        }
        Kind::Hold => {
            let away = if p.entry.data_rise { old - vmin } else { vmax - old };
            let kept = (end - old).abs() <= tol;
            let followed = (end - new).abs() <= tol;
            let margin = if kept {
                (toward_new > 0.0).then(|| Margin { q: Quantity::Criterion, m: (toward_new / tol).ln() })
            } else {
                match reference_dq {
                    Some(r) if followed => {
                        let dq = record(p, recs, "dq")?;
                        (dq > r).then(|| Margin { q: Quantity::Follow, m: degrade_pct / 100.0 * r / (dq - r) })
                    }
                    _ => None,
                }
            };
            (toward_new < tol && away < tol, margin)
        }
        Kind::MinPulseWidth => {
            let switched = (end - new).abs() <= tol;
            (switched, if switched { None } else { approach(toward_new, vdd) })
        }
    };
    Ok(Observation { offset: p.offset, pass, margin: margin.filter(|m| (m.m <= 0.0) == pass) })
}

/// The reference delay of a setup search from its Tag::Ref probe: the
/// output must have switched to the new value, else it is no reference.
pub fn reference_of(p: &Probe, recs: &Records, vdd: f64, degrade_pct: f64) -> Result<f64, String> {
    let (_, new) = levels(p, vdd);
    let end = record(p, recs, "v_end")?;
    if (end - new).abs() > degrade_pct / 100.0 * vdd {
        return Err(format!("the reference probe {} (offset {:.4e} s) did not switch: the output ends at {end} V", p.id(), p.offset));
    }
    let dq = record(p, recs, "dq")?;
    if dq <= 0.0 {
        return Err(format!("the reference probe {} has a delay of {dq} s", p.id()));
    }
    Ok(dq)
}

/// Halvings of a bracket `width` wide that bisection needs to RESOLUTION.
pub fn halvings(width: f64) -> usize {
    let mut n = 0;
    while RESOLUTION * f64::powi(2.0, n as i32) < width {
        n += 1;
    }
    n
}

/// One search in progress.
#[derive(Clone, Debug)]
pub struct Search {
    pub entry: Entry,
    pub slew_en: f64,
    pub slew_data: Option<f64>,
    pub lo: f64,
    pub hi: f64,
    /// Setup: the reference probe's delay, once simulated.
    pub reference_dq: Option<f64>,
    /// The bracket from the ramps alone (deck::constraint::bracket).
    pub full: (f64, f64),
    /// The bracket the search started from, on which its probes' waveforms
    /// are placed: `full`, or a narrower one seeded from the nominal value.
    pub window: (f64, f64),
    /// Both ends of `window` simulated and found to fail and pass (or,
    /// min_pulse_width, the floor found).
    pub checked: bool,
    /// min_pulse_width: the full bracket's lo end, the narrowest full-swing
    /// pulse, passed: the value is that floor (hi = lo).
    pub floor: bool,
    /// Seeded, and widened to the full bracket when the seed did not hold.
    pub widened: bool,
    /// Probes simulated for this search.
    pub probes: usize,
    /// Rounds taken on the checked bracket, and the count it is held to.
    pub steps: usize,
    pub budget: usize,
    /// Every observation on the current window.
    pub seen: Vec<Observation>,
    /// The ends' verdicts while the bracket is being checked (None: not
    /// simulated yet).
    lo_obs: Option<Observation>,
    hi_obs: Option<Observation>,
    /// The margins at lo and hi as regula falsi uses them (Illinois-halved).
    lo_margin: Option<Margin>,
    hi_margin: Option<Margin>,
    /// Which end the last regula-falsi round moved (true: hi).
    last_moved: Option<bool>,
    /// The bracket's width after the check and after each round since.
    widths: Vec<f64>,
    /// What made the last round's probe.
    last_step: Option<Step>,
}

/// What the next probe of a search is made from (Search::plan).
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Step {
    /// An estimate of the criterion: regula falsi between the ends (true)
    /// or a line through one side's points (false).
    Estimate(f64, bool),
    /// No estimate: bisection.
    Mid,
}

/// A seeded bracket: the nominal value v0 +- (SEED_REL |v0| + SEED_ABS +
/// SEED_RAMP x the longer of the two ramps, 0-100 %), inside the full
/// bracket. Why the ramp term: at the slow slews a constraint moves with
/// the inputs' switching thresholds, which the dVth pair moves; at the four
/// dVth pair corners (run of 2026-12-18) the constraints moved from their
/// nominal values by at most 0.5 |v0| + 228 ps at a 2.5 ns ramp, + 33 ps at
/// 0.83 ns and less than 0.5 |v0| at the fastest. A bracket that does not
/// hold at a point is widened to the full one there and checked again,
/// never defaulted.
pub const SEED_REL: f64 = 0.5;
pub const SEED_ABS: f64 = 50e-12;
pub const SEED_RAMP: f64 = 0.2;
/// A seeded search starts from the inner part of its window, v0 +-
/// SEED_INNER x the half-width: at two training points (a corner and a
/// dVth-pair end, the report's "Latch constraints at every design point")
/// 65 of the 72 setup and hold values moved from nominal by less than a
/// quarter of the half-width. Where the
/// inner bracket does not hold, its end that passed (or failed) is kept
/// and the other goes out to the window's end: one probe more, and the
/// bracket is then narrower than the window.
pub const SEED_INNER: f64 = 0.25;

impl Search {
    pub fn new(entry: Entry, slew_en: f64, slew_data: Option<f64>, c: &Conditions) -> Search {
        let full = bracket(entry.kind, slew_en, slew_data, c);
        Search {
            entry,
            slew_en,
            slew_data,
            lo: full.0,
            hi: full.1,
            reference_dq: None,
            full,
            window: full,
            checked: false,
            floor: false,
            widened: false,
            probes: 0,
            steps: 0,
            budget: 0,
            seen: Vec::new(),
            lo_obs: None,
            hi_obs: None,
            lo_margin: None,
            hi_margin: None,
            last_moved: None,
            widths: Vec::new(),
            last_step: None,
        }
    }
    /// A search whose bracket is seeded from the nominal value `v0`; a v0
    /// that is not a number is an error, not the full bracket.
    pub fn seeded(entry: Entry, slew_en: f64, slew_data: Option<f64>, c: &Conditions, v0: f64) -> Result<Search, String> {
        let mut s = Search::new(entry, slew_en, slew_data, c);
        if !v0.is_finite() {
            return Err(format!("{}: the nominal value to seed from is not a number ({v0})", s.describe()));
        }
        let ramp = f64::max(crate::deck::ramp_time(slew_en, c), slew_data.map_or(0.0, |sd| crate::deck::ramp_time(sd, c)));
        let w = SEED_REL * v0.abs() + SEED_ABS + SEED_RAMP * ramp;
        let (lo, hi) = (f64::max(s.full.0, v0 - w), f64::min(s.full.1, v0 + w));
        if lo < hi {
            s.window = (lo, hi);
            s.lo = f64::max(lo, v0 - SEED_INNER * w);
            s.hi = f64::min(hi, v0 + SEED_INNER * w);
            if s.lo >= s.hi {
                (s.lo, s.hi) = (lo, hi);
            }
        }
        Ok(s)
    }
    fn seeded_now(&self) -> bool {
        self.window != self.full
    }
    /// Back to the full bracket, to be checked again (the reference, on a
    /// waveform of its own, is kept).
    fn widen(&mut self) {
        self.window = self.full;
        self.lo = self.full.0;
        self.hi = self.full.1;
        self.checked = false;
        self.widened = true;
        self.seen.clear();
        self.lo_obs = None;
        self.hi_obs = None;
        self.lo_margin = None;
        self.hi_margin = None;
        self.last_moved = None;
        self.widths.clear();
        self.last_step = None;
    }
    pub fn probe(&self, tag: Tag, offset: f64) -> Probe {
        Probe { entry: self.entry, tag, offset, slew_en: self.slew_en, slew_data: self.slew_data, window: self.window }
    }
    /// The setup reference: REF_BEYOND past the full bracket's hi end, on a
    /// waveform placed for that one offset.
    pub fn reference_probe(&self) -> Probe {
        let off = self.full.1 + REF_BEYOND;
        Probe { entry: self.entry, tag: Tag::Ref, offset: off, slew_en: self.slew_en, slew_data: self.slew_data, window: (off, off) }
    }
    /// The probes that check the bracket: each end not simulated yet, and
    /// for a setup search its reference until it has one.
    fn check_probes(&self) -> Vec<Probe> {
        let mut v = Vec::new();
        if self.lo_obs.is_none() {
            v.push(self.probe(Tag::Lo, self.lo));
        }
        if self.hi_obs.is_none() {
            v.push(self.probe(Tag::Hi, self.hi));
        }
        if self.entry.kind == Kind::Setup && self.reference_dq.is_none() {
            v.push(self.reference_probe());
        }
        v
    }
    pub fn open(&self) -> bool {
        !self.checked || (!self.floor && self.hi - self.lo > RESOLUTION)
    }
    /// The probe of the next round of a checked, open search.
    fn step_probe(&self) -> Probe {
        self.probe(Tag::Mid, self.propose())
    }

    /// The next offset (see Step), held within the radius r around the
    /// midpoint that keeps the search within `budget` rounds whatever the
    /// verdicts (after this round the bracket is at most half its width
    /// plus r, and r shrinks so that the budget's last round leaves at
    /// most RESOLUTION), and never on an end.
    pub fn propose(&self) -> f64 {
        let (lo, hi) = (self.lo, self.hi);
        let mid = 0.5 * (lo + hi);
        let p = match self.plan() {
            Step::Mid => return mid,
            // STRADDLE past the estimate toward the farther end: if the
            // estimate holds, the probe lands across the criterion from
            // the nearer end, and where that end is within RESOLUTION it
            // closes the bracket.
            Step::Estimate(x, _) => {
                if x - lo < hi - x {
                    if x < lo + RESOLUTION {
                        f64::min(x + STRADDLE, lo + RESOLUTION)
                    } else {
                        x + STRADDLE
                    }
                } else if x > hi - RESOLUTION {
                    f64::max(x - STRADDLE, hi - RESOLUTION)
                } else {
                    x - STRADDLE
                }
            }
        };
        let r = self.radius();
        let edge = RESOLUTION / 16.0;
        p.clamp(mid - r, mid + r).clamp(lo + edge, hi - edge)
    }

    /// The radius around the midpoint within which a probe keeps the
    /// search within its budget (see propose).
    pub fn radius(&self) -> f64 {
        let left = self.budget.saturating_sub(self.steps);
        // 0.98: the last round's bracket lands below RESOLUTION, not on it
        // within rounding.
        f64::max(0.0, 0.49 * RESOLUTION * f64::powi(2.0, left as i32) - 0.5 * (self.hi - self.lo))
    }

    /// Take an observation that is not this search's own step (its
    /// partner's probe inside the bracket): it narrows the bracket and
    /// counts no round.
    pub fn take(&mut self, o: Observation) {
        if !(o.offset > self.lo && o.offset < self.hi) {
            return;
        }
        self.narrow(o);
        self.last_moved = None;
        if let Some(w) = self.widths.last_mut() {
            *w = self.hi - self.lo;
        }
    }

    /// Where the next probe goes, before the projection: the regula-falsi
    /// step between the ends when both carry margins of one quantity; else
    /// the line through the two nearest points of one side extended to 0
    /// (the mean where both sides give one); else the midpoint, as after a
    /// round whose estimate did not halve the bracket.
    pub fn plan(&self) -> Step {
        let (lo, hi) = (self.lo, self.hi);
        // Safeguard (as in Brent's method): where the last round's
        // estimate did not halve the bracket, this one bisects.
        if let [.., w2, _] = self.widths[..] {
            if hi - lo > 0.5 * w2 && !matches!(self.last_step, Some(Step::Mid)) {
                return Step::Mid;
            }
        }
        let within = |x: f64| (x > lo && x < hi && x.is_finite()).then_some(x);
        if let (Some(a), Some(b)) = (self.lo_margin, self.hi_margin) {
            if a.q == b.q && a.m > 0.0 && b.m <= 0.0 {
                if let Some(x) = within(lo + a.m * (hi - lo) / (a.m - b.m)) {
                    return Step::Estimate(x, true);
                }
            }
        }
        let line = match (self.side_line(true).and_then(within), self.side_line(false).and_then(within)) {
            (Some(x), Some(y)) => Some(0.5 * (x + y)),
            (x, y) => x.or(y),
        };
        match line {
            Some(x) => Step::Estimate(x, false),
            None => Step::Mid,
        }
    }

    /// The zero of the line through the two points of one side nearest the
    /// bracket's other end (same quantity, distinct offsets), if it lies
    /// beyond the nearer one (toward the other side).
    fn side_line(&self, pass: bool) -> Option<f64> {
        let mut v: Vec<(f64, Margin)> = self.seen.iter().filter(|o| o.pass == pass).filter_map(|o| o.margin.map(|m| (o.offset, m))).collect();
        v.sort_by(|a, b| a.0.total_cmp(&b.0));
        if !pass {
            v.reverse();
        }
        let (x1, m1) = *v.first()?;
        let (x2, m2) = *v.iter().find(|(x, m)| m.q == m1.q && *x != x1)?;
        // Far from the criterion the quantities flatten into noise (a
        // glitch's floor, a delay at its reference): no line from there.
        if m1.m.abs() > LINE_TRUST || m2.m.abs() > LINE_TRUST || m2.m == m1.m {
            return None;
        }
        let x = x1 - m1.m * (x2 - x1) / (m2.m - m1.m);
        let beyond = if pass { x <= x1 } else { x >= x1 };
        beyond.then_some(x)
    }

    /// An observation inside the bracket becomes its end: a pass hi, a
    /// fail lo, with its margin; it is kept among those seen.
    fn narrow(&mut self, o: Observation) {
        if o.pass {
            self.hi = o.offset;
            self.hi_margin = o.margin;
        } else {
            self.lo = o.offset;
            self.lo_margin = o.margin;
        }
        self.seen.push(o);
    }

    /// Take one round's observation: a fail becomes lo, a pass hi. An
    /// offset outside the bracket is an error (the search is wrong).
    pub fn update(&mut self, o: Observation) -> Result<(), String> {
        if !(o.offset > self.lo && o.offset < self.hi) {
            return Err(format!("offset {:.4e} s is outside the bracket [{:.4e}, {:.4e}] s", o.offset, self.lo, self.hi));
        }
        let step = self.plan();
        self.last_step = Some(step);
        match step {
            // Illinois: the end that stays for the second regula-falsi
            // round running has its margin halved, so that the steps do not
            // creep up on the criterion from one side.
            Step::Estimate(_, true) => {
                if self.last_moved == Some(o.pass) {
                    if let Some(m) = if o.pass { &mut self.lo_margin } else { &mut self.hi_margin } {
                        m.m *= 0.5;
                    }
                }
                self.last_moved = Some(o.pass);
            }
            _ => self.last_moved = None,
        }
        self.narrow(o);
        self.steps += 1;
        self.widths.push(self.hi - self.lo);
        Ok(())
    }

    /// Judge a check round: the ends simulated in it (and the reference).
    /// A seeded search starts from the inner bracket; where that does not
    /// hold, the end that failed the check becomes the other end of a
    /// bracket out to the seeded window's end on that side (one probe
    /// more, on the same waveforms); where the window's end does not hold
    /// either, the caller widens the search to the full bracket.
    fn check(&mut self, recs: &Records, vdd: f64, pct: f64) -> Result<Checked, String> {
        if self.entry.kind == Kind::Setup && self.reference_dq.is_none() {
            self.reference_dq = Some(reference_of(&self.reference_probe(), recs, vdd, pct)?);
        }
        for (tag, at) in [(Tag::Lo, self.lo), (Tag::Hi, self.hi)] {
            let slot = if tag == Tag::Lo { &self.lo_obs } else { &self.hi_obs };
            if slot.is_none() {
                let o = observe(&self.probe(tag, at), recs, self.reference_dq, vdd, pct)?;
                self.seen.push(o);
                if tag == Tag::Lo {
                    self.lo_obs = Some(o);
                } else {
                    self.hi_obs = Some(o);
                }
            }
        }
        let (l, h) = (self.lo_obs.expect("observed"), self.hi_obs.expect("observed"));
        if self.entry.kind == Kind::MinPulseWidth && l.pass && h.pass && self.lo == self.full.0 {
            self.floor = true;
            self.checked = true;
            self.hi = self.lo;
            return Ok(Checked::Floor);
        }
        if !l.pass && h.pass {
            self.checked = true;
            self.steps = 0;
            self.budget = halvings(self.hi - self.lo) + STEP_SLACK;
            self.widths = vec![self.hi - self.lo];
            self.lo_margin = l.margin;
            self.hi_margin = h.margin;
            return Ok(Checked::Holds);
        }
        if l.pass && !h.pass {
            return Ok(Checked::DoesNotHold(l.pass, h.pass));
        }
        if l.pass && self.lo > self.window.0 {
            (self.hi, self.hi_obs) = (self.lo, Some(l));
            (self.lo, self.lo_obs) = (self.window.0, None);
            return Ok(Checked::SteppedOut);
        }
        if !h.pass && self.hi < self.window.1 {
            (self.lo, self.lo_obs) = (self.hi, Some(h));
            (self.hi, self.hi_obs) = (self.window.1, None);
            return Ok(Checked::SteppedOut);
        }
        Ok(Checked::DoesNotHold(l.pass, h.pass))
    }

    /// The table and grid point, for messages.
    pub fn describe(&self) -> String {
        let e = &self.entry;
        let table = match e.kind {
            Kind::MinPulseWidth => format!("min_pulse_width rise_constraint (data {})", if e.data_rise { "rising" } else { "falling" }),
            k => format!("{} {}", k.timing_type(), if e.data_rise { "rise_constraint" } else { "fall_constraint" }),
        };
        match self.slew_data {
            Some(sd) => format!("{table} at grid point ({},{}) (enable slew {:.4e} s, data slew {:.4e} s)", e.i, e.j, self.slew_en, sd),
            None => format!("{table} at grid point ({}) (enable slew {:.4e} s)", e.i, self.slew_en),
        }
    }
}

/// The outcome of a check round.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Checked {
    /// lo fails and hi passes.
    Holds,
    /// min_pulse_width: the narrowest full-swing pulse passes.
    Floor,
    /// The inner bracket did not hold; one end moved out to the window.
    SteppedOut,
    /// The verdicts at lo and hi: the bracket does not hold.
    DoesNotHold(bool, bool),
}

/// What a round's runner is asked: per unit (one cell at one point), the
/// probes of its deck. It returns per unit the records or the error.
pub type RoundRunner<'a> = dyn FnMut(usize, &[(String, Vec<Probe>)]) -> Vec<Result<Records, String>> + 'a;

/// Whether two probes are one transient: a setup probe at s and the hold
/// probe of the same data edge and grid point at h = -s, on mirrored
/// windows. Setup and hold share one waveform (deck::constraint: s = t_g -
/// t_d, h = t_d - t_g, the placement the same), so the deck simulates it
/// once and both searches read it.
pub fn same_transient(a: &Probe, b: &Probe) -> bool {
    let kinds = matches!((a.entry.kind, b.entry.kind), (Kind::Setup, Kind::Hold) | (Kind::Hold, Kind::Setup));
    kinds
        && a.tag != Tag::Ref
        && b.tag != Tag::Ref
        && (a.entry.data_rise, a.entry.i, a.entry.j) == (b.entry.data_rise, b.entry.i, b.entry.j)
        && (a.slew_en, a.slew_data) == (b.slew_en, b.slew_data)
        && a.offset == -b.offset
        && a.window == (-b.window.1, -b.window.0)
}

/// A probe of one search as its partner (the other kind) reads it.
fn as_partner(p: &Probe, partner: &Search) -> Probe {
    Probe { entry: partner.entry, tag: p.tag, offset: -p.offset, slew_en: p.slew_en, slew_data: p.slew_data, window: (-p.window.1, -p.window.0) }
}

/// The partner of search k: the search of the other kind (setup or hold)
/// at the same data edge and grid point whose window mirrors k's.
fn partner(ss: &[Search], k: usize) -> Option<usize> {
    let a = &ss[k];
    if a.entry.kind == Kind::MinPulseWidth {
        return None;
    }
    ss.iter().position(|b| {
        matches!((a.entry.kind, b.entry.kind), (Kind::Setup, Kind::Hold) | (Kind::Hold, Kind::Setup))
            && (a.entry.data_rise, a.entry.i, a.entry.j) == (b.entry.data_rise, b.entry.i, b.entry.j)
            && (a.slew_en, a.slew_data) == (b.slew_en, b.slew_data)
            && a.window == (-b.window.1, -b.window.0)
    })
}

/// Where partners that both bisect (Step::Mid) share one probe: the
/// midpoint of their brackets' overlap (setup's offset), where that is
/// within both searches' radii, so neither's round count is put at risk.
fn shared_mid(setup: &Search, hold: &Search) -> Option<f64> {
    let both = [setup, hold].iter().all(|s| s.checked && s.open() && s.plan() == Step::Mid);
    if !both {
        return None;
    }
    let (lo, hi) = (f64::max(setup.lo, -hold.hi), f64::min(setup.hi, -hold.lo));
    let c = 0.5 * (lo + hi);
    let edge = RESOLUTION / 16.0;
    let fits = |s: &Search, x: f64| x > s.lo + edge && x < s.hi - edge && (x - 0.5 * (s.lo + s.hi)).abs() <= s.radius();
    (hi - lo > 2.0 * edge && fits(setup, c) && fits(hold, -c)).then_some(c)
}

/// Close every search of every unit (label, searches) by rounds, asking
/// `run` for each round's probes. A round simulates, per unit in one deck,
/// the ends of every search not yet checked (and a setup search's
/// reference) and the proposal of every checked one still open
/// (Search::propose); a setup search and its hold partner that both bisect
/// share one probe, a probe that is the partner's too is simulated once,
/// and a partner's probe inside a search's bracket narrows it as well. A
/// seeded bracket that does not hold is widened to the full one and
/// checked in the next round; a full bracket that does not hold is an
/// error. Returns the searches closed (each hi the value), the rounds run,
/// the probes simulated and the searches widened; every failure is named
/// (unit, table, grid point) and none gets a value.
pub fn bisect(mut units: Vec<(String, Vec<Search>)>, vdd: f64, degrade_pct: f64, run: &mut RoundRunner<'_>) -> Result<(Vec<(String, Vec<Search>)>, usize, usize, usize), Vec<String>> {
    let mut errors = Vec::new();
    let mut probes_run = 0;
    let mut rounds = 0;
    let mut widened = 0;
    loop {
        // Per unit: each search's own probes, the deck (one transient for
        // two probes that are the same), and which probe reads which.
        let mut plans: Vec<(Vec<Vec<Probe>>, Vec<(Probe, Probe)>)> = Vec::new();
        let mut asks: Vec<(String, Vec<Probe>)> = Vec::new();
        for (u, ss) in &units {
            let mut own: Vec<Vec<Probe>> = ss.iter().map(|s| if !s.open() { vec![] } else if s.checked { vec![s.step_probe()] } else { s.check_probes() }).collect();
            for a in 0..ss.len() {
                if ss[a].entry.kind != Kind::Setup {
                    continue;
                }
                if let Some(b) = partner(ss, a) {
                    if let Some(c) = shared_mid(&ss[a], &ss[b]) {
                        own[a] = vec![ss[a].probe(Tag::Mid, c)];
                        own[b] = vec![ss[b].probe(Tag::Mid, -c)];
                    }
                }
            }
            let mut deck: Vec<Probe> = Vec::new();
            let mut alias: Vec<(Probe, Probe)> = Vec::new();
            for p in own.iter().flatten() {
                match deck.iter().find(|q| same_transient(q, p)) {
                    Some(q) => alias.push((*p, *q)),
                    None => deck.push(*p),
                }
            }
            if !deck.is_empty() {
                asks.push((u.clone(), deck));
            }
            plans.push((own, alias));
        }
        if asks.is_empty() {
            break;
        }
        let k = rounds;
        probes_run += asks.iter().map(|a| a.1.len()).sum::<usize>();
        let got = run(k, &asks);
        rounds += 1;
        let mut got: BTreeMap<String, Result<Records, String>> = asks.iter().map(|a| a.0.clone()).zip(got).collect();
        for ((u, ss), (own, alias)) in units.iter_mut().zip(plans) {
            let Some(r) = got.remove(u.as_str()) else { continue };
            let mut recs = match r {
                Ok(r) => r,
                Err(e) => {
                    errors.push(format!("{u}: round {k}: {e}"));
                    continue;
                }
            };
            for (view, sim) in &alias {
                for q in PROBE_QUANTITIES {
                    if let Some(v) = recs.get(&format!("{}.{q}", sim.id())).copied() {
                        recs.insert(format!("{}.{q}", view.id()), v);
                    }
                }
            }
            // Each setup search's reference, for the hold search of the same
            // data edge and grid point (its Follow margin): the searches
            // are in kind order, setup first.
            let mut refs: BTreeMap<(bool, usize, usize), f64> = BTreeMap::new();
            for (si, s) in ss.iter_mut().enumerate() {
                let key = (s.entry.data_rise, s.entry.i, s.entry.j);
                if s.entry.kind == Kind::Hold && s.reference_dq.is_none() {
                    s.reference_dq = refs.get(&key).copied();
                }
                let mine = &own[si];
                if mine.is_empty() {
                    if let (Kind::Setup, Some(r)) = (s.entry.kind, s.reference_dq) {
                        refs.insert(key, r);
                    }
                    continue;
                }
                s.probes += mine.iter().filter(|p| !alias.iter().any(|(v, _)| v == *p)).count();
                if s.checked {
                    let obs = observe(&mine[0], &recs, s.reference_dq, vdd, degrade_pct);
                    if let Err(e) = obs.and_then(|o| s.update(o)) {
                        errors.push(format!("{u}: {}: round {k}: {e}", s.describe()));
                        continue;
                    }
                    if s.open() && s.steps >= MAX_STEPS {
                        errors.push(format!("{u}: {}: {MAX_STEPS} rounds reached with the bracket [{:.4e}, {:.4e}] s still wider than {:.1e} s", s.describe(), s.lo, s.hi, RESOLUTION));
                    }
                    continue;
                }
                let (lo0, hi0) = (s.lo, s.hi);
                let checked = s.check(&recs, vdd, degrade_pct);
                if let (Kind::Setup, Some(r)) = (s.entry.kind, s.reference_dq) {
                    refs.insert(key, r);
                }
                match checked {
                    Err(e) => errors.push(format!("{u}: {}: {e}", s.describe())),
                    Ok(Checked::Holds | Checked::Floor | Checked::SteppedOut) => {}
                    Ok(Checked::DoesNotHold(..)) if s.seeded_now() => {
                        s.widen();
                        widened += 1;
                    }
                    Ok(Checked::DoesNotHold(l, h)) => errors.push(format!(
                        "{u}: {}: the bracket does not hold: lo {:.4e} s {} (must fail), hi {:.4e} s {} (must pass)",
                        s.describe(),
                        lo0,
                        if l { "passes" } else { "fails" },
                        hi0,
                        if h { "passes" } else { "fails" }
                    )),
                }
            }
            // A partner's probe inside a checked search's bracket narrows it
            // too (the partner's verdict is the other kind's, read from the
            // same transient).
            for si in 0..ss.len() {
                let Some(pi) = partner(ss, si) else { continue };
                let theirs: Vec<Probe> = own[pi].iter().filter(|q| q.tag != Tag::Ref && !own[si].iter().any(|p| same_transient(p, q))).copied().collect();
                for q in theirs {
                    let s = &mut ss[si];
                    let view = as_partner(&q, s);
                    if !s.checked || !s.open() || !(view.offset > s.lo && view.offset < s.hi) {
                        continue;
                    }
                    let mut r = Records::new();
                    for qn in PROBE_QUANTITIES {
                        if let Some(v) = recs.get(&format!("{}.{qn}", q.id())).copied() {
                            r.insert(format!("{}.{qn}", view.id()), v);
                        }
                    }
                    match observe(&view, &r, s.reference_dq, vdd, degrade_pct) {
                        Ok(o) => s.take(o),
                        Err(e) => errors.push(format!("{u}: {}: round {k}: {e}", s.describe())),
                    }
                }
            }
        }
        if !errors.is_empty() {
            return Err(errors);
        }
    }
    Ok((units, rounds, probes_run, widened))
}

/// The kit cell's constraint grids, read at run time: the setup_falling
/// and hold_falling groups of the data pin against the enable (rise and
/// fall tables each on its own index) and min_pulse_width of the enable,
/// with violation_delay_degrade_pct, which every one of them must carry
/// alike.
pub struct KitGrids {
    /// (timing_type, data rises, index_1 enable slews, index_2 data slews)
    pub tables: Vec<(Kind, bool, Vec<f64>, Vec<f64>)>,
    pub mpw_slews: Vec<f64>,
    pub degrade_pct: f64,
}

pub fn kit_grids(lib: &crate::liberty::Group, header: &crate::liberty::Header, cell: &CellDef) -> Result<KitGrids, String> {
    let l = cell.latch.as_ref().ok_or_else(|| format!("cell {} is not a latch", cell.name))?;
    let cons = crate::liberty::constraint::cell_constraints(lib, header, cell.kit_name).map_err(|e| e.to_string())?;
    let mut tables = Vec::new();
    let mut pct: Option<f64> = None;
    let mut take_pct = |c: &crate::liberty::constraint::Constraint| -> Result<(), String> {
        let p = c.violation_delay_degrade_pct.ok_or_else(|| format!("kit cell {}: pin {} {} has no violation_delay_degrade_pct", cell.kit_name, c.pin, c.timing_type))?;
        match pct {
            Some(q) if q != p => Err(format!("kit cell {}: violation_delay_degrade_pct {p} on pin {} {} differs from {q} elsewhere", cell.kit_name, c.pin, c.timing_type)),
            _ => {
                pct = Some(p);
                Ok(())
            }
        }
    };
    for kind in [Kind::Setup, Kind::Hold] {
        let c = cons
            .iter()
            .find(|c| c.pin == l.data_in && c.related_pin == l.enable && c.timing_type == kind.timing_type())
            .ok_or_else(|| format!("kit cell {}: no {} group on pin {} related to {}", cell.kit_name, kind.timing_type(), l.data_in, l.enable))?;
        take_pct(c)?;
        for (rise, t) in [(true, &c.rise_constraint), (false, &c.fall_constraint)] {
            let t = t.as_ref().ok_or_else(|| format!("kit cell {}: {} has no {}_constraint", cell.kit_name, kind.timing_type(), if rise { "rise" } else { "fall" }))?;
            if t.index_1.is_empty() || t.index_2.is_empty() {
                return Err(format!("kit cell {}: {} is not a two-variable table", cell.kit_name, kind.timing_type()));
            }
            tables.push((kind, rise, t.index_1.clone(), t.index_2.clone()));
        }
    }
    let m = cons
        .iter()
        .find(|c| c.pin == l.enable && c.timing_type == "min_pulse_width")
        .ok_or_else(|| format!("kit cell {}: no min_pulse_width group on pin {}", cell.kit_name, l.enable))?;
    take_pct(m)?;
    let mt = m.rise_constraint.as_ref().ok_or_else(|| format!("kit cell {}: min_pulse_width has no rise_constraint", cell.kit_name))?;
    if mt.index_1.is_empty() || !mt.index_2.is_empty() {
        return Err(format!("kit cell {}: min_pulse_width rise_constraint is not a table over the pin's transition alone", cell.kit_name));
    }
    Ok(KitGrids { tables, mpw_slews: mt.index_1.clone(), degrade_pct: pct.expect("set above") })
}

/// The searches of one latch on the kit's grids: on their full brackets,
/// or seeded from the latch's nominal constraints (`seed`), which must sit
/// on the same grids.
pub fn searches(g: &KitGrids, c: &Conditions, seed: Option<&CellConstraints>) -> Result<Vec<Search>, String> {
    let mut out = Vec::new();
    let make = |e: Entry, se: f64, sd: Option<f64>| -> Result<Search, String> {
        Ok(match seed {
            None => Search::new(e, se, sd, c),
            Some(n) => Search::seeded(e, se, sd, c, n.value(e).ok_or_else(|| format!("the nominal constraints of {} have no value for {}", n.cell, e.id()))?)?,
        })
    };
    for (kind, rise, i1, i2) in &g.tables {
        for (i, se) in i1.iter().enumerate() {
            for (j, sd) in i2.iter().enumerate() {
                out.push(make(Entry { kind: *kind, data_rise: *rise, i, j }, *se, Some(*sd))?);
            }
        }
    }
    for rise in [true, false] {
        for (i, se) in g.mpw_slews.iter().enumerate() {
            out.push(make(Entry { kind: Kind::MinPulseWidth, data_rise: rise, i, j: 0 }, *se, None)?);
        }
    }
    share_windows(&mut out);
    if let Some(n) = seed {
        // The seed must be on these grids: a nominal run on another grid
        // would seed a search from another table point.
        for (kind, rise, i1, i2) in &g.tables {
            let t = n.table(*kind, *rise).ok_or_else(|| format!("the nominal constraints of {} have no {} table", n.cell, kind.timing_type()))?;
            if &t.index_1 != i1 || &t.index_2 != i2 {
                return Err(format!("the nominal constraints of {} are on another {} grid than the kit's; run the nominal set again", n.cell, kind.timing_type()));
            }
        }
        if n.min_pulse_width.data_rise.index_1 != g.mpw_slews {
            return Err(format!("the nominal constraints of {} are on another min_pulse_width grid than the kit's; run the nominal set again", n.cell));
        }
    }
    Ok(out)
}

/// Give each setup search and the hold search of the same data edge and
/// grid point one window and one starting bracket, mirrored (the union of
/// theirs; s = -h): their probes are then one transient wherever their
/// offsets meet (same_transient), above all both ends of the check.
pub fn share_windows(ss: &mut [Search]) {
    for a in 0..ss.len() {
        if ss[a].entry.kind != Kind::Setup {
            continue;
        }
        let e = ss[a].entry;
        let Some(b) = ss.iter().position(|h| h.entry.kind == Kind::Hold && (h.entry.data_rise, h.entry.i, h.entry.j) == (e.data_rise, e.i, e.j) && (h.slew_en, h.slew_data) == (ss[a].slew_en, ss[a].slew_data)) else { continue };
        let (sw, hw) = (ss[a].window, ss[b].window);
        let w = (f64::min(sw.0, -hw.1), f64::max(sw.1, -hw.0));
        let br = (f64::min(ss[a].lo, -ss[b].hi), f64::max(ss[a].hi, -ss[b].lo));
        ss[a].window = w;
        (ss[a].lo, ss[a].hi) = br;
        ss[b].window = (-w.1, -w.0);
        (ss[b].lo, ss[b].hi) = (-br.1, -br.0);
    }
}

impl CellConstraints {
    /// The table of a setup or hold search's kind and data edge.
    pub fn table(&self, kind: Kind, data_rise: bool) -> Option<&Table> {
        let c = self.constraints.iter().find(|c| c.timing_type == kind.timing_type())?;
        Some(if data_rise { &c.rise_constraint } else { &c.fall_constraint })
    }
    /// The value found for one search (min_pulse_width: that data edge's).
    pub fn value(&self, e: Entry) -> Option<f64> {
        let t = match e.kind {
            Kind::MinPulseWidth => if e.data_rise { &self.min_pulse_width.data_rise } else { &self.min_pulse_width.data_fall },
            k => self.table(k, e.data_rise)?,
        };
        t.values.get(e.i)?.get(e.j).copied()
    }
}

/// The closed searches as Liberty's groups.
pub fn tables_of(cell: &CellDef, point: Coded, g: &KitGrids, ss: &[Search], rounds: usize, probes: usize, widened: usize) -> Result<CellConstraints, String> {
    let l = cell.latch.as_ref().ok_or_else(|| format!("cell {} is not a latch", cell.name))?;
    let value = |e: Entry| ss.iter().find(|s| s.entry == e).map(|s| s.hi).ok_or_else(|| format!("cell {}: no search for {}", cell.name, e.id()));
    let mut constraints = Vec::new();
    for kind in [Kind::Setup, Kind::Hold] {
        let mut t = Vec::new();
        for rise in [true, false] {
            let (_, _, i1, i2) = g.tables.iter().find(|(k, r, _, _)| *k == kind && *r == rise).ok_or_else(|| format!("no {} grid", kind.timing_type()))?;
            let mut values = Vec::new();
            for i in 0..i1.len() {
                values.push((0..i2.len()).map(|j| value(Entry { kind, data_rise: rise, i, j })).collect::<Result<Vec<f64>, String>>()?);
            }
            t.push(Table::new(i1.clone(), i2.clone(), values));
        }
        let fall = t.pop().expect("two");
        let rise = t.pop().expect("two");
        constraints.push(ConstraintResult { pin: l.data_in.to_string(), related_pin: l.enable.to_string(), timing_type: kind.timing_type().to_string(), rise_constraint: rise, fall_constraint: fall });
    }
    let col = |rise: bool| -> Result<Table, String> {
        let v = (0..g.mpw_slews.len()).map(|i| value(Entry { kind: Kind::MinPulseWidth, data_rise: rise, i, j: 0 }).map(|x| vec![x])).collect::<Result<Vec<_>, String>>()?;
        Ok(Table::new(g.mpw_slews.clone(), vec![], v))
    };
    let (dr, df) = (col(true)?, col(false)?);
    Ok(CellConstraints {
        cell: cell.name.to_string(),
        point,
        violation_delay_degrade_pct: g.degrade_pct,
        constraints,
        min_pulse_width: MinPulseWidth { pin: l.enable.to_string(), related_output_pin: cell.output.to_string(), rise_constraint: written_pulse_width(&dr, &df).map_err(|e| format!("cell {} at {:?}: {e}", cell.name, point.0))?, data_rise: dr, data_fall: df },
        rounds,
        probes,
        widened,
    })
}

/// The min_pulse_width Liberty carries: entry by entry the greater of the
/// two data edges' widths (each at least the narrowest full-swing pulse,
/// sim::constraint's floor). The edges' own widths are what is fitted
/// (predict::constraint_model). An entry that is not a number on either
/// edge is an error naming it: f64::max would quietly take the other.
pub fn written_pulse_width(data_rise: &Table, data_fall: &Table) -> Result<Table, String> {
    for (edge, t) in [("data rising", data_rise), ("data falling", data_fall)] {
        for (i, row) in t.values.iter().enumerate() {
            if let Some(v) = row.iter().find(|v| !v.is_finite()) {
                let slew = t.index_1.get(i).map_or(String::from("?"), |s| format!("{s:.4e} s"));
                return Err(format!("min_pulse_width ({edge}) at index {i} (enable slew {slew}) is not a number ({v})"));
            }
        }
    }
    if data_rise.index_1 != data_fall.index_1 || data_rise.values.len() != data_fall.values.len() || data_rise.values.iter().zip(&data_fall.values).any(|(a, b)| a.len() != b.len()) {
        return Err("min_pulse_width: the two data edges are not on one grid".to_string());
    }
    Ok(greater(data_rise, data_fall))
}

/// Entry by entry, the greater of two tables of one grid.
pub fn greater(a: &Table, b: &Table) -> Table {
    Table::new(a.index_1.clone(), a.index_2.clone(), a.values.iter().zip(&b.values).map(|(r, q)| r.iter().zip(q).map(|(x, y)| x.max(*y)).collect()).collect())
}

/// The record names of a deck of these probes.
pub fn expected(probes: &[Probe]) -> Vec<String> {
    probes.iter().flat_map(|p| PROBE_QUANTITIES.iter().map(move |q| format!("{}.{q}", p.id()))).collect()
}

/// Totals of the pool over every round.
#[derive(Clone, Copy, Debug, Default)]
pub struct RunStats {
    pub rounds: usize,
    pub jobs: usize,
    pub ran: usize,
    pub cached: usize,
    pub wall_s: f64,
    /// Seeded searches widened to their full bracket.
    pub widened: usize,
}

/// Every latch of the setup at every point: its constraints, by rounds
/// through the pool. The load on the output is the grid's smallest (as for
/// the input-pin power runs).
/// `seeds`: the latches' nominal constraints, which seed every search's
/// bracket (None: the full brackets, as the nominal set runs).
pub fn run(setup: &Setup, pool: &Pool, lib: &crate::liberty::Group, header: &crate::liberty::Header, points: &[NamedPoint], seeds: Option<&[CellConstraints]>) -> Result<(Vec<CellConstraints>, RunStats), String> {
    let latches: Vec<&'static CellDef> = setup.cells.iter().copied().filter(|c| c.latch.is_some()).collect();
    let mut grids = BTreeMap::new();
    let mut units = Vec::new();
    let mut where_: BTreeMap<String, (&'static CellDef, &NamedPoint)> = BTreeMap::new();
    for c in &latches {
        let g = kit_grids(lib, header, c)?;
        let seed = match seeds {
            None => None,
            Some(all) => Some(all.iter().find(|n| n.cell == c.name && n.point == Coded::NOMINAL).ok_or_else(|| format!("no nominal constraints of {} to seed the brackets from (run `irsmith characterise --set nominal --cells {}`)", c.name, c.name))?),
        };
        for p in points {
            let u = format!("cell {} / point {}", c.name, p.name);
            units.push((u.clone(), searches(&g, &setup.cond, seed)?));
            where_.insert(u, (*c, p));
        }
        grids.insert(c.name, g);
    }
    if units.is_empty() {
        return Ok((Vec::new(), RunStats::default()));
    }
    let pcts: Vec<f64> = grids.values().map(|g| g.degrade_pct).collect();
    if pcts.windows(2).any(|w| w[0] != w[1]) {
        return Err(format!("the kit's latches carry different violation_delay_degrade_pct: {pcts:?}"));
    }
    let mut stats = RunStats::default();
    let mut runner = |k: usize, asks: &[(String, Vec<Probe>)]| -> Vec<Result<Records, String>> {
        let jobs: Vec<Job> = asks
            .iter()
            .map(|(u, probes)| {
                let (cell, p) = where_[u];
                Job {
                    label: JobLabel { cell: cell.name.to_string(), part: format!("constraints round {k:02}"), point: p.name.clone() },
                    deck: constraint_deck(&setup.models, cell, &setup.netlists[cell.name], &p.point, &setup.cond, probes, crate::deck::hold_load(&setup.grids[cell.name]), &format!("{} timing constraints", cell.name)),
                    expected: expected(probes),
                    staged: setup.staged(),
                }
            })
            .collect();
        let labels: Vec<JobLabel> = jobs.iter().map(|j| j.label.clone()).collect();
        match pool.run(jobs) {
            Err(e) => asks.iter().map(|_| Err(e.clone())).collect(),
            Ok((results, st)) => {
                stats.rounds += 1;
                stats.jobs += st.jobs;
                stats.ran += st.ran;
                stats.cached += st.cached;
                stats.wall_s += st.wall_s;
                let by: BTreeMap<JobLabel, Result<Records, String>> = results.into_iter().map(|(l, r)| (l, r.map_err(|e| e.to_string()))).collect();
                labels.iter().map(|l| by.get(l).cloned().unwrap_or_else(|| Err(format!("no result for {l}")))).collect()
            }
        }
    };
    let (done, rounds, _, widened) = bisect(units, setup.cond.vdd, pcts[0], &mut runner).map_err(|e| e.join("\n"))?;
    stats.widened = widened;
    let mut out = Vec::new();
    for (u, ss) in done {
        let (cell, p) = where_[&u];
        let w = ss.iter().filter(|s| s.widened).count();
        let n: usize = ss.iter().map(|s| s.probes).sum();
        out.push(tables_of(cell, p.point, &grids[cell.name], &ss, rounds, n, w)?);
    }
    Ok((out, stats))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cond() -> Conditions {
        Conditions {
            vdd: 1.8,
            temp_c: 25.0,
            corner: "tt".into(),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_pct_rise: 20.0,
            slew_upper_pct_rise: 80.0,
            slew_lower_pct_fall: 20.0,
            slew_upper_pct_fall: 80.0,
            slew_derate: 1.0,
        }
    }

    fn put(recs: &mut Records, p: &Probe, dq: f64, end: f64, vmax: f64, vmin: f64) {
        for (q, v) in [("dq", dq), ("v_end", end), ("v_max", vmax), ("v_min", vmin)] {
            recs.insert(format!("{}.{q}", p.id()), v);
        }
    }

    /// Synthetic records of a probe, a step response: a latch whose setup
    /// passes from `threshold` on (the output reaches the new value, with a
    /// delay 5 % over the reference just past it), whose hold keeps the
    /// state from `threshold` on, and whose pulse takes from `threshold`
    /// on. Where the output does not move, the delay is the reopened
    /// enable's (3 ns), and no excursion shows before.
    fn records(p: &Probe, threshold: f64, recs: &mut Records) {
        let vdd = 1.8;
        let pass = p.offset >= threshold;
        let (old, new) = if p.entry.data_rise { (0.0, vdd) } else { (vdd, 0.0) };
        let (end, ext) = match p.entry.kind {
            Kind::Setup | Kind::MinPulseWidth => (if pass { new } else { old }, if pass { new } else { old }),
            Kind::Hold => (if pass { old } else { new }, if pass { old } else { new }),
        };
        let dq = if pass { if p.offset - threshold < 1e-11 { 105e-12 } else { 100e-12 } } else { 3e-9 };
        put(recs, p, dq, end, f64::max(old, ext), f64::min(old, ext));
    }

    fn units(c: &Conditions) -> Vec<(String, Vec<Search>)> {
        let s = |kind, rise, i, se, sd| Search::new(Entry { kind, data_rise: rise, i, j: 0 }, se, sd, c);
        vec![("cell x / point nominal".to_string(), vec![s(Kind::Setup, true, 0, 1e-11, Some(1e-11)), s(Kind::Hold, false, 1, 5e-10, Some(1e-11)), s(Kind::MinPulseWidth, true, 0, 1.5e-9, None)])]
    }

    /// The pass/fail thresholds of the step latch of these tests (the
    /// pulse's above its floor, the 2.5 ns full ramp of a 1.5 ns slew).
    fn threshold(e: &Entry) -> f64 {
        match e.kind {
            Kind::Setup => 123.4e-12,
            Kind::Hold => -87.65e-12,
            Kind::MinPulseWidth => 2.9e-9,
        }
    }

    /// A runner over a synthetic latch `f` (records of one probe), logging
    /// each round's (round, decks, probes).
    fn runner<'a>(f: &'a dyn Fn(&Probe, &mut Records), calls: &'a mut Vec<(usize, usize, usize)>) -> impl FnMut(usize, &[(String, Vec<Probe>)]) -> Vec<Result<Records, String>> + 'a {
        move |k, asks| {
            calls.push((k, asks.len(), asks.iter().map(|a| a.1.len()).sum::<usize>()));
            asks.iter()
                .map(|(_, ps)| {
                    let mut r = Records::new();
                    for p in ps {
                        f(p, &mut r);
                    }
                    Ok(r)
                })
                .collect()
        }
    }

    /// Closed at `t`: lo below it, hi at or above it, within RESOLUTION.
    fn closed_at(s: &Search, t: f64) {
        assert!(s.lo < t && s.hi >= t && s.hi - s.lo <= RESOLUTION, "{}: [{:e}, {:e}] vs {t:e}", s.describe(), s.lo, s.hi);
    }

    /// A step response (no smooth quantity anywhere): every search closes
    /// within the resolution just at or above its threshold, by bisection
    /// (the midpoint every round: exactly the halvings of its bracket),
    /// with one deck per unit and round; round 0 holds both ends of the
    /// three searches and the setup reference.
    #[test]
    fn a_step_response_closes_at_its_threshold_by_bisection() {
        let c = cond();
        let f = |p: &Probe, r: &mut Records| records(p, threshold(&p.entry), r);
        let mut calls = Vec::new();
        let (done, rounds, probes, _) = bisect(units(&c), 1.8, 10.0, &mut runner(&f, &mut calls)).unwrap();
        for s in &done[0].1 {
            closed_at(s, threshold(&s.entry));
            // The setup search's probes just past its threshold carry a
            // margin; the others bisect.
            if s.entry.kind != Kind::Setup {
                assert_eq!(s.steps, halvings(s.full.1 - s.full.0), "{}", s.describe());
            }
            assert!(s.steps <= s.budget);
        }
        assert_eq!(calls[0], (0, 1, 7), "round 0: both ends of the three searches and the reference in one deck");
        assert!(calls[1..].iter().all(|c| c.1 == 1), "one deck per unit and round");
        assert_eq!(rounds, calls.len());
        assert_eq!(probes, calls.iter().map(|c| c.2).sum::<usize>());
        assert_eq!(done[0].1.iter().map(|s| s.probes).sum::<usize>(), probes, "each probe counted on its search");
    }

    /// A smooth latch, one model for setup and hold of one data edge: in
    /// setup's offset s (hold's h = -s) it tips over at S_TIP. Above it the
    /// output takes the new value with a delay REF + K / (s - S_TIP) (setup
    /// passes from S_TIP + 3.4 ps, where that is 10 % over REF); below it
    /// the output keeps the old value with an excursion toward the new one
    /// of VDD/2 exp((s - S_TIP) / LAMBDA) (hold passes below S_TIP - 2 ps
    /// ln 5, where that is 10 % of VDD). `shift` moves the whole response.
    const S_TIP: f64 = 120e-12;
    const REF: f64 = 100e-12;
    const DELTA: f64 = 3.4e-12;
    const LAMBDA: f64 = 2e-12;
    fn smooth(p: &Probe, shift: f64, recs: &mut Records) {
        let vdd = 1.8;
        let (old, new) = if p.entry.data_rise { (0.0, vdd) } else { (vdd, 0.0) };
        let s = if p.entry.kind == Kind::Hold { -p.offset } else { p.offset } - shift;
        let toward = |e: f64| if p.entry.data_rise { (old + e, old) } else { (old, old - e) };
        if p.entry.kind == Kind::MinPulseWidth {
            return records(p, threshold(&p.entry), recs);
        }
        if s > S_TIP {
            let dq = REF + 0.1 * REF * DELTA / (s - S_TIP);
            put(recs, p, dq, new, f64::max(old, new), f64::min(old, new));
        } else {
            let (vmax, vmin) = toward(0.5 * vdd * ((s - S_TIP) / LAMBDA).exp());
            put(recs, p, 3e-9, old, vmax, vmin);
        }
    }
    fn s_setup() -> f64 {
        S_TIP + DELTA
    }
    fn s_hold() -> f64 {
        S_TIP - LAMBDA * 5f64.ln()
    }

    /// Setup and hold of two data edges and grid points, as the kit's
    /// grids give them (partners), and a pulse.
    fn pair_units(c: &Conditions) -> Vec<(String, Vec<Search>)> {
        let s = |kind, rise, i, se, sd| Search::new(Entry { kind, data_rise: rise, i, j: 0 }, se, sd, c);
        let mut ss = vec![s(Kind::Setup, true, 0, 1e-11, Some(1e-11)), s(Kind::Setup, false, 1, 5e-10, Some(1e-11)), s(Kind::Hold, true, 0, 1e-11, Some(1e-11)), s(Kind::Hold, false, 1, 5e-10, Some(1e-11))];
        share_windows(&mut ss);
        ss.push(s(Kind::MinPulseWidth, true, 0, 1.5e-9, None));
        vec![("cell x / point nominal".to_string(), ss)]
    }

    /// The probes bisection would take on these searches: both ends, the
    /// halvings, and a setup search's reference.
    fn bisection_probes(ss: &[Search]) -> usize {
        ss.iter().map(|s| 2 + halvings(s.full.1 - s.full.0) + usize::from(s.entry.kind == Kind::Setup)).sum()
    }

    /// A smooth response: setup and hold close at their criteria (the
    /// delay 10 % over the reference, the excursion 10 % of VDD), each
    /// within its own budget, in at most two thirds of the probes bisection
    /// takes;
    /// the partners' checks are one transient each (round 0: two shared
    /// ends per pair, two references, the pulse's two ends).
    #[test]
    fn a_smooth_response_closes_in_fewer_probes() {
        let c = cond();
        let f = |p: &Probe, r: &mut Records| smooth(p, 0.0, r);
        let mut calls = Vec::new();
        let us = pair_units(&c);
        let bis = bisection_probes(&us[0].1);
        let (done, _, probes, _) = bisect(us, 1.8, 10.0, &mut runner(&f, &mut calls)).unwrap();
        for s in &done[0].1 {
            match s.entry.kind {
                Kind::Setup => closed_at(s, s_setup()),
                Kind::Hold => closed_at(s, -s_hold()),
                Kind::MinPulseWidth => closed_at(s, threshold(&s.entry)),
            }
            assert!(s.steps <= s.budget, "{}", s.describe());
        }
        assert_eq!(calls[0].2, 2 + 2 + 2 + 2, "{calls:?}");
        assert!(3 * probes <= 2 * bis, "{probes} probes against bisection's {bis}");
        assert_eq!(done[0].1.iter().map(|s| s.probes).sum::<usize>(), probes, "a shared probe counted once");
    }

    /// A response whose quantity misleads: the setup delay's excess grows
    /// gently and would cross 10 % far below the point where the output
    /// stops switching (the criterion is set by the switching), so every
    /// line overshoots into the failing side. The search still closes at
    /// the true threshold within its budget.
    #[test]
    fn an_overshooting_estimate_still_closes_within_its_budget() {
        let c = cond();
        let tip = 60e-12;
        let f = |p: &Probe, r: &mut Records| {
            if p.entry.kind != Kind::Setup {
                return records(p, threshold(&p.entry), r);
            }
            let vdd = 1.8;
            if p.offset > tip {
                // 10 % over the reference only 400 ps below the tip.
                let dq = REF * (1.0 + 0.1 * f64::exp((tip - p.offset) / 100e-12) * f64::exp(-4.0));
                put(r, p, dq, vdd, vdd, 0.0);
            } else {
                put(r, p, 3e-9, 0.0, 0.5 * vdd * ((p.offset - tip) / 1e-12).exp().min(0.99), 0.0);
            }
        };
        let mut calls = Vec::new();
        let (done, _, _, _) = bisect(units(&c), 1.8, 10.0, &mut runner(&f, &mut calls)).unwrap();
        let s = &done[0].1[0];
        closed_at(s, tip + 1e-18);
        assert!(s.steps <= s.budget && s.budget <= MAX_STEPS, "{} steps, budget {}", s.steps, s.budget);
    }

    /// The setup judgement: the delay just past the limit of its
    /// degradation fails, just inside passes; the level just past p % of
    /// VDD from the new value fails, just inside passes. Hold: an
    /// excursion just below p % of VDD passes, at it fails, either side
    /// of the captured level. A missing or non-numeric record is an error
    /// naming it; a setup probe without a reference is an error.
    #[test]
    fn judge_limits_on_each_side() {
        let p = |kind, rise| Probe { entry: Entry { kind, data_rise: rise, i: 0, j: 0 }, tag: Tag::Mid, offset: 0.0, slew_en: 1e-11, slew_data: Some(1e-11), window: (0.0, 1e-9) };
        let rec = |p: &Probe, dq: f64, end: f64, max: f64, min: f64| {
            let mut r = Records::new();
            put(&mut r, p, dq, end, max, min);
            r
        };
        let s = p(Kind::Setup, true);
        let r = 100e-12;
        assert!(judge(&s, &rec(&s, 109.9e-12, 1.8, 1.8, 0.0), Some(r), 1.8, 10.0).unwrap());
        assert!(!judge(&s, &rec(&s, 110.1e-12, 1.8, 1.8, 0.0), Some(r), 1.8, 10.0).unwrap());
        assert!(judge(&s, &rec(&s, r, 1.63, 1.8, 0.0), Some(r), 1.8, 10.0).unwrap());
        assert!(!judge(&s, &rec(&s, r, 1.61, 1.8, 0.0), Some(r), 1.8, 10.0).unwrap());
        let sf = p(Kind::Setup, false);
        assert!(judge(&sf, &rec(&sf, r, 0.17, 1.8, 0.0), Some(r), 1.8, 10.0).unwrap());
        assert!(!judge(&sf, &rec(&sf, r, 0.19, 1.8, 0.0), Some(r), 1.8, 10.0).unwrap());
        let h = p(Kind::Hold, true);
        assert!(judge(&h, &rec(&h, r, 0.0, 0.179, 0.0), None, 1.8, 10.0).unwrap());
        assert!(!judge(&h, &rec(&h, r, 0.0, 0.181, 0.0), None, 1.8, 10.0).unwrap());
        assert!(!judge(&h, &rec(&h, r, 0.0, 0.0, -0.181), None, 1.8, 10.0).unwrap(), "an excursion away from the new value fails too");
        let hf = p(Kind::Hold, false);
        assert!(judge(&hf, &rec(&hf, r, 1.8, 1.8, 1.621), None, 1.8, 10.0).unwrap());
        assert!(!judge(&hf, &rec(&hf, r, 1.8, 1.8, 1.619), None, 1.8, 10.0).unwrap());
        let m = p(Kind::MinPulseWidth, false);
        assert!(judge(&m, &rec(&m, r, 0.17, 1.8, 0.0), None, 1.8, 10.0).unwrap());
        assert!(!judge(&m, &rec(&m, r, 0.19, 1.8, 0.0), None, 1.8, 10.0).unwrap());
        let mut missing = rec(&s, r, 1.8, 1.8, 0.0);
        missing.remove(&format!("{}.v_end", s.id()));
        assert!(judge(&s, &missing, Some(r), 1.8, 10.0).unwrap_err().contains("v_end is missing"));
        for q in ["dq", "v_end", "v_max", "v_min"] {
            let mut nan = rec(&s, r, 1.8, 1.8, 0.0);
            nan.insert(format!("{}.{q}", s.id()), f64::NAN);
            let e = judge(&s, &nan, Some(r), 1.8, 10.0).unwrap_err();
            assert!(e.contains(&format!("{}.{q} is not a number", s.id())), "{e}");
        }
        assert!(judge(&s, &rec(&s, r, 1.8, 1.8, 0.0), None, 1.8, 10.0).unwrap_err().contains("no reference delay"));
    }

    /// The margins: on the side of the verdict, 0 at the criterion, and
    /// none where the verdict and the quantity disagree.
    #[test]
    fn margins_sit_on_the_side_of_the_verdict() {
        let p = |kind, rise| Probe { entry: Entry { kind, data_rise: rise, i: 0, j: 0 }, tag: Tag::Mid, offset: 0.0, slew_en: 1e-11, slew_data: Some(1e-11), window: (0.0, 1e-9) };
        let obs = |p: &Probe, dq: f64, end: f64, max: f64, min: f64, r: Option<f64>| {
            let mut recs = Records::new();
            put(&mut recs, p, dq, end, max, min);
            observe(p, &recs, r, 1.8, 10.0).unwrap()
        };
        let s = p(Kind::Setup, true);
        let r = Some(100e-12);
        let o = obs(&s, 105e-12, 1.8, 1.8, 0.0, r);
        assert!(o.pass && o.margin.unwrap().q == Quantity::Criterion && (o.margin.unwrap().m - 0.5f64.ln()).abs() < 1e-12);
        let o = obs(&s, 120e-12, 1.8, 1.8, 0.0, r);
        assert!(!o.pass && (o.margin.unwrap().m - 2f64.ln()).abs() < 1e-12);
        assert_eq!(obs(&s, 99e-12, 1.8, 1.8, 0.0, r).margin, None, "no excess over the reference");
        let o = obs(&s, 3e-9, 0.0, 0.45, 0.0, r);
        assert!(!o.pass && o.margin.unwrap().q == Quantity::Approach && (o.margin.unwrap().m - 2f64.ln()).abs() < 1e-12);
        let h = p(Kind::Hold, false);
        let o = obs(&h, 3e-9, 1.8, 1.8, 1.8 - 0.09, None);
        assert!(o.pass && (o.margin.unwrap().m - 0.5f64.ln()).abs() < 1e-12);
        assert_eq!(obs(&h, 3e-9, 1.8, 1.8 + 0.2, 1.8 - 0.09, None).margin, None, "failed away from the new value: the margin would say pass");
        let o = obs(&h, 110e-12, 0.0, 1.8, 0.0, r);
        assert!(!o.pass && o.margin.unwrap().q == Quantity::Follow && (o.margin.unwrap().m - 1.0).abs() < 1e-9);
        assert_eq!(obs(&h, 110e-12, 0.0, 1.8, 0.0, None).margin, None, "no Follow margin without the reference");
    }

    /// Repair of the setup bracket's hi end: it is judged against the
    /// reference probe, a transient of its own beyond the full bracket,
    /// like every other probe. A hi end whose delay is just over (1 +
    /// p/100) times the reference's fails the check (the bracket does not
    /// hold), just under holds; a reference whose record is missing or not
    /// a number, or whose output did not switch, is an error naming it.
    #[test]
    fn the_setup_hi_end_is_judged_against_its_own_reference() {
        let c = cond();
        let one = |c: &Conditions| vec![("u".to_string(), vec![Search::new(Entry { kind: Kind::Setup, data_rise: true, i: 0, j: 0 }, 1e-11, Some(1e-11), c)])];
        let s0 = one(&c)[0].1[0].clone();
        let refp = s0.reference_probe();
        assert!(refp.offset > s0.full.1 && refp.tag == Tag::Ref && refp.window == (refp.offset, refp.offset));
        let run_with = |hi_dq: f64, garble: &dyn Fn(&mut Records)| {
            let f = |p: &Probe, r: &mut Records| {
                if p.tag == Tag::Ref {
                    put(r, p, REF, 1.8, 1.8, 0.0);
                    garble(r);
                } else if p.tag == Tag::Hi {
                    put(r, p, hi_dq, 1.8, 1.8, 0.0);
                } else {
                    records(p, threshold(&p.entry), r);
                }
            };
            let mut calls = Vec::new();
            let out = bisect(one(&c), 1.8, 10.0, &mut runner(&f, &mut calls)).map(|_| ());
            out
        };
        let e = run_with(1.1 * REF * (1.0 + 1e-6), &|_| {}).unwrap_err();
        assert!(e[0].contains("the bracket does not hold") && e[0].contains("fails (must pass)"), "{e:?}");
        run_with(1.1 * REF * (1.0 - 1e-6), &|_| {}).unwrap();
        let id = refp.id();
        let e = run_with(REF, &|r| {
            r.remove(&format!("{id}.dq"));
        })
        .unwrap_err();
        assert!(e[0].contains(&format!("record {id}.dq is missing")), "{e:?}");
        let e = run_with(REF, &|r| {
            r.insert(format!("{id}.dq"), f64::NAN);
        })
        .unwrap_err();
        assert!(e[0].contains(&format!("record {id}.dq is not a number")), "{e:?}");
        let e = run_with(REF, &|r| {
            r.insert(format!("{id}.v_end"), 0.0);
        })
        .unwrap_err();
        assert!(e[0].contains("did not switch"), "{e:?}");
    }

    /// A bracket that does not hold (one search among three whose lo
    /// already passes) is an error naming the unit, table, grid point and
    /// both ends; no round follows.
    #[test]
    fn a_bracket_that_does_not_hold_is_an_error() {
        let c = cond();
        let mut n = 0;
        let mut run = |_k: usize, asks: &[(String, Vec<Probe>)]| -> Vec<Result<Records, String>> {
            n += 1;
            asks.iter()
                .map(|(_, ps)| {
                    let mut r = Records::new();
                    for p in ps {
                        // The hold search passes everywhere, the others at 0.
                        let th = if p.entry.kind == Kind::Hold { -1.0 } else { 0.2e-9 };
                        records(p, th, &mut r);
                    }
                    Ok(r)
                })
                .collect()
        };
        let e = bisect(units(&c), 1.8, 10.0, &mut run).unwrap_err();
        assert_eq!(e.len(), 1, "{e:?}");
        assert!(e[0].contains("cell x / point nominal") && e[0].contains("hold_falling fall_constraint at grid point (1,0)") && e[0].contains("the bracket does not hold") && e[0].contains("lo") && e[0].contains("passes (must fail)") && e[0].contains("hi"), "{}", e[0]);
        assert_eq!(n, 1);
        // A hi end that fails: also named.
        let mut run = |_k: usize, asks: &[(String, Vec<Probe>)]| -> Vec<Result<Records, String>> {
            asks.iter()
                .map(|(_, ps)| {
                    let mut r = Records::new();
                    for p in ps {
                        let th = if p.entry.kind == Kind::MinPulseWidth { 1.0 } else { 0.0 };
                        records(p, th, &mut r);
                    }
                    Ok(r)
                })
                .collect()
        };
        let e = bisect(units(&c), 1.8, 10.0, &mut run).unwrap_err();
        assert!(e.len() == 1 && e[0].contains("min_pulse_width rise_constraint (data rising) at grid point (0)") && e[0].contains("fails (must pass)"), "{e:?}");
        // A deck that failed: its unit is named, nothing is defaulted.
        let mut run = |_k: usize, asks: &[(String, Vec<Probe>)]| -> Vec<Result<Records, String>> { asks.iter().map(|_| Err("ngspice failed".to_string())).collect() };
        let e = bisect(units(&c), 1.8, 10.0, &mut run).unwrap_err();
        assert!(e[0].contains("cell x / point nominal: round 0: ngspice failed"), "{e:?}");
        // A record of a later round missing: named with its round.
        let mut run = |k: usize, asks: &[(String, Vec<Probe>)]| -> Vec<Result<Records, String>> {
            asks.iter()
                .map(|(_, ps)| {
                    let mut r = Records::new();
                    for p in ps {
                        records(p, threshold(&p.entry), &mut r);
                        if k == 3 && p.entry.kind == Kind::Hold {
                            r.remove(&format!("{}.v_max", p.id()));
                        }
                    }
                    Ok(r)
                })
                .collect()
        };
        let e = bisect(units(&c), 1.8, 10.0, &mut run).unwrap_err();
        assert!(e.len() == 1 && e[0].contains("hold_falling fall_constraint at grid point (1,0)") && e[0].contains("round 3") && e[0].contains("v_max is missing"), "{e:?}");
    }

    /// A bracket wider than MAX_STEPS rounds close (its budget beyond the
    /// limit) is an error naming the search once the limit is reached; a
    /// bracket whose budget is MAX_STEPS exactly closes.
    #[test]
    fn the_round_limit_reached_is_an_error() {
        let c = cond();
        let mut us = units(&c);
        us[0].1[0].hi = us[0].1[0].lo + RESOLUTION * f64::powi(2.0, MAX_STEPS as i32) * 1.01;
        let th = us[0].1[0].lo + 1e-12;
        // A step with no margin anywhere: bisection all the way.
        let f = move |p: &Probe, r: &mut Records| {
            if p.entry.kind == Kind::Setup {
                let pass = p.offset >= th;
                put(r, p, if pass { 100e-12 } else { 3e-9 }, if pass { 1.8 } else { 0.0 }, if pass { 1.8 } else { 0.0 }, 0.0);
            } else {
                records(p, threshold(&p.entry), r)
            }
        };
        let mut calls = Vec::new();
        let e = bisect(us.clone(), 1.8, 10.0, &mut runner(&f, &mut calls)).unwrap_err();
        assert!(e.len() == 1 && e[0].contains("setup_falling rise_constraint") && e[0].contains(&format!("{MAX_STEPS} rounds reached")), "{e:?}");
        us[0].1[0].hi = us[0].1[0].lo + RESOLUTION * f64::powi(2.0, (MAX_STEPS - STEP_SLACK) as i32) * 0.99;
        let mut calls = Vec::new();
        assert!(bisect(us, 1.8, 10.0, &mut runner(&f, &mut calls)).is_ok());
    }

    /// The bracket of every kit grid point is within what MAX_STEPS
    /// closes, at the widest slews of the kit's constraint grids.
    #[test]
    fn the_widest_bracket_closes_within_the_limit() {
        let c = cond();
        for kind in [Kind::Setup, Kind::Hold] {
            let (lo, hi) = bracket(kind, 1.5e-9, Some(1.5e-9), &c);
            assert!(halvings(hi - lo) + STEP_SLACK <= MAX_STEPS, "{kind:?}");
        }
        let (lo, hi) = bracket(Kind::MinPulseWidth, 1.5e-9, None, &c);
        assert!(halvings(hi - lo) + STEP_SLACK <= MAX_STEPS);
    }

    /// min_pulse_width: where the narrowest full-swing pulse (the full
    /// bracket's lo end, one full ramp up and down) already takes the data,
    /// that floor is the value, found in the check round; where it does
    /// not, the search closes above it. A seeded window whose lo end is
    /// above the floor and passes is widened, not floored.
    #[test]
    fn the_pulse_width_floor_is_the_full_ramp() {
        let c = cond();
        let e = Entry { kind: Kind::MinPulseWidth, data_rise: false, i: 0, j: 0 };
        let full = crate::deck::constraint::full_swing_width(0.5e-9, &c);
        assert!((full - crate::deck::ramp_time(0.5e-9, &c)).abs() < 1e-18, "the full ramp at 50 % thresholds");
        let u = |s: Search| vec![("u".to_string(), vec![s])];
        for (t, floor) in [(full - 1e-12, true), (full + 40e-12, false)] {
            let f = move |p: &Probe, r: &mut Records| records(p, t, r);
            let mut calls = Vec::new();
            let (done, rounds, probes, _) = bisect(u(Search::new(e, 0.5e-9, None, &c)), 1.8, 10.0, &mut runner(&f, &mut calls)).unwrap();
            let s = &done[0].1[0];
            assert_eq!(s.full.0, full);
            if floor {
                assert!(s.floor && s.hi == full && rounds == 1 && probes == 2, "{s:?}");
            } else {
                assert!(!s.floor);
                closed_at(s, t);
            }
        }
        // Seeded above the floor, the threshold at the floor: a window down
        // to the floor steps out to it; one above it is widened.
        let f = move |p: &Probe, r: &mut Records| records(p, full, r);
        for (seed, widen) in [(full + 0.4e-9, 0), (full + 3e-9, 1)] {
            let mut calls = Vec::new();
            let (done, _, _, w) = bisect(u(Search::seeded(e, 0.5e-9, None, &c, seed).unwrap()), 1.8, 10.0, &mut runner(&f, &mut calls)).unwrap();
            assert!(w == widen && done[0].1[0].floor && done[0].1[0].hi == full, "{seed}: {:?}", done[0].1[0]);
        }
    }

    /// min_pulse_width takes the greater of the two data edges, entry by
    /// entry, whichever table is the greater there (both orders); an entry
    /// that is not a number on either edge, in either order, is an error
    /// naming it, never the other edge's value.
    #[test]
    fn the_pulse_width_is_the_greater_edge_in_either_order() {
        let a = Table::new(vec![1.0, 2.0], vec![], vec![vec![3.0], vec![1.0]]);
        let b = Table::new(vec![1.0, 2.0], vec![], vec![vec![2.0], vec![4.0]]);
        assert_eq!(greater(&a, &b).values, vec![vec![3.0], vec![4.0]]);
        assert_eq!(greater(&b, &a).values, vec![vec![3.0], vec![4.0]]);
        assert_eq!(written_pulse_width(&a, &b).unwrap().values, vec![vec![3.0], vec![4.0]]);
        assert_eq!(written_pulse_width(&b, &a).unwrap().values, vec![vec![3.0], vec![4.0]]);
        let mut n = a.clone();
        n.values[1][0] = f64::NAN;
        let e = written_pulse_width(&n, &b).unwrap_err();
        assert!(e.contains("data rising") && e.contains("index 1") && e.contains("not a number"), "{e}");
        let e = written_pulse_width(&b, &n).unwrap_err();
        assert!(e.contains("data falling") && e.contains("index 1") && e.contains("not a number"), "{e}");
        let short = Table::new(vec![1.0], vec![], vec![vec![3.0]]);
        assert!(written_pulse_width(&a, &short).is_err());
    }

    /// Seeded brackets: a seed at the threshold closes at it (within the
    /// resolution) in fewer probes than the full bracket, from its inner
    /// bracket, and its setup reference is simulated on a waveform of its
    /// own beyond the full bracket; a seed whose inner bracket misses but
    /// whose window holds steps out (one probe, not widened); a seed whose
    /// window misses is widened to the full bracket, counted, and still
    /// closes at the threshold; a full bracket that does not hold stays an
    /// error. A seed that is not a number is an error.
    #[test]
    fn seeded_brackets_close_step_out_or_widen_and_never_default() {
        let c = cond();
        let th = threshold;
        let seeded = |v: &dyn Fn(&Entry) -> f64| -> Vec<(String, Vec<Search>)> {
            units(&c).into_iter().map(|(u, ss)| (u, ss.into_iter().map(|s| Search::seeded(s.entry, s.slew_en, s.slew_data, &c, v(&s.entry)).unwrap()).collect())).collect()
        };
        let seen: std::cell::RefCell<Vec<Probe>> = std::cell::RefCell::new(Vec::new());
        let f = |p: &Probe, r: &mut Records| {
            seen.borrow_mut().push(*p);
            records(p, th(&p.entry), r)
        };
        let mut calls = Vec::new();
        let (full, _, full_probes, w0) = bisect(units(&c), 1.8, 10.0, &mut runner(&f, &mut calls)).unwrap();
        assert_eq!(w0, 0);
        seen.borrow_mut().clear();
        let (done, _, probes, w) = bisect(seeded(&|e| th(e) + 1e-12), 1.8, 10.0, &mut runner(&f, &mut calls)).unwrap();
        assert_eq!(w, 0, "the seeds hold");
        assert!(probes < full_probes, "{probes} probes seeded, {full_probes} on the full brackets");
        for (s, f) in done[0].1.iter().zip(&full[0].1) {
            closed_at(s, th(&s.entry));
            // (The pulse's seeded window covers its whole full bracket.)
            assert!(!s.widened && (s.window != s.full || s.entry.kind == Kind::MinPulseWidth) && f.window == f.full, "{}", s.describe());
        }
        let seen_now = seen.borrow().clone();
        let r: Vec<&Probe> = seen_now.iter().filter(|p| p.tag == Tag::Ref).collect();
        assert_eq!(r.len(), 1, "one reference, of the setup search");
        assert!(r[0].entry.kind == Kind::Setup && r[0].offset > done[0].1[0].full.1 && r[0].window == (r[0].offset, r[0].offset));
        assert!(seen_now.iter().filter(|p| p.tag != Tag::Ref && p.entry.kind == Kind::Setup).all(|p| p.window == done[0].1[0].window), "the other setup probes sit on the seeded window");
        // The inner bracket misses on either side, the window holds: one
        // probe more than a hit, no widening.
        for off in [0.2, -0.2] {
            let seed = |e: &Entry| {
                let s = Search::seeded(*e, 1e-11, Some(1e-11), &c, th(e)).unwrap();
                th(e) + off * (s.window.1 - s.window.0)
            };
            let us = seeded(&seed);
            let inner = (us[0].1[0].lo, us[0].1[0].hi);
            let th0 = th(&us[0].1[0].entry);
            assert!(th0 < inner.0 || th0 > inner.1, "{off}: the inner bracket misses");
            let (done, _, _, w) = bisect(us, 1.8, 10.0, &mut runner(&f, &mut calls)).unwrap();
            assert_eq!(w, 0, "{off}");
            closed_at(&done[0].1[0], th0);
        }
        // Seeds far from the thresholds (above, then below): widened, closed.
        for off in [1.5e-9, -2.0e-9] {
            let (done, _, _, w) = bisect(seeded(&|e| th(e) + off), 1.8, 10.0, &mut runner(&f, &mut calls)).unwrap();
            assert!(w >= 1, "{off}");
            for s in &done[0].1 {
                closed_at(s, th(&s.entry));
                assert!(!s.widened || s.window == s.full, "{off}: a widened search ends on its full bracket");
            }
            assert_eq!(done[0].1.iter().filter(|s| s.widened).count(), w);
        }
        // The hold threshold outside even the full bracket: an error.
        let bad = |p: &Probe, r: &mut Records| records(p, if p.entry.kind == Kind::Hold { -1.0 } else { th(&p.entry) }, r);
        let e = bisect(seeded(&|e| th(e)), 1.8, 10.0, &mut runner(&bad, &mut calls)).unwrap_err();
        assert!(e.len() == 1 && e[0].contains("hold_falling") && e[0].contains("the bracket does not hold"), "{e:?}");
        let e = Search::seeded(Entry { kind: Kind::Setup, data_rise: true, i: 0, j: 0 }, 1e-11, Some(1e-11), &c, f64::NAN).unwrap_err();
        assert!(e.contains("setup_falling rise_constraint at grid point (0,0)") && e.contains("not a number"), "{e}");
    }

    /// Setup and hold partners share their window and the transients
    /// where their offsets meet: a probe of one is the other's at the
    /// mirrored offset, read under its own name; a seeded pair starts from
    /// the union of their brackets.
    #[test]
    fn partners_share_one_transient() {
        let c = cond();
        let e = |kind| Entry { kind, data_rise: true, i: 0, j: 0 };
        let mut ss = vec![Search::seeded(e(Kind::Setup), 1e-11, Some(1e-11), &c, 114e-12).unwrap(), Search::seeded(e(Kind::Hold), 1e-11, Some(1e-11), &c, -110e-12).unwrap()];
        let (sb, hb) = ((ss[0].lo, ss[0].hi), (ss[1].lo, ss[1].hi));
        share_windows(&mut ss);
        assert_eq!(ss[0].window, (-ss[1].window.1, -ss[1].window.0));
        assert_eq!((ss[0].lo, ss[0].hi), (f64::min(sb.0, -hb.1), f64::max(sb.1, -hb.0)));
        assert_eq!((ss[1].lo, ss[1].hi), (-ss[0].hi, -ss[0].lo));
        let a = ss[0].probe(Tag::Mid, 113e-12);
        let b = ss[1].probe(Tag::Lo, -113e-12);
        assert!(same_transient(&a, &b) && same_transient(&b, &a));
        assert!(!same_transient(&a, &ss[1].probe(Tag::Lo, -112e-12)), "another offset");
        assert!(!same_transient(&a, &ss[0].probe(Tag::Mid, 113e-12)), "the same kind");
        assert!(!same_transient(&ss[0].reference_probe(), &ss[1].probe(Tag::Mid, -ss[0].reference_probe().offset)), "a reference is setup's alone");
        assert_eq!(partner(&ss, 0), Some(1));
        assert_eq!(partner(&ss, 1), Some(0));
        // A pair whose windows differ (one widened) shares nothing.
        ss[1].widen();
        assert_eq!(partner(&ss, 0), None);
    }
}
