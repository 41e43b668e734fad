//! A latch's timing constraints by bisection in rounds: setup_falling and
//! hold_falling of the data pin against the enable on the kit cell's
//! constraint grid (both edges of the data pin), and min_pulse_width of the
//! enable high on its one-variable grid.
//!
//! Each search has a bracket [lo, hi] (deck::constraint::bracket) in which
//! lo must fail and hi must pass; round 0 simulates both ends of every
//! search and a bracket that does not hold is an error naming the cell,
//! table, grid point and both ends, never a default. Every later round
//! simulates the midpoint of every search still open, all of one (cell,
//! point) in one deck (one ngspice process per cell and point and round,
//! through the pool and its cache), and keeps the half whose ends still
//! fail and pass. A search closes when hi - lo is at most RESOLUTION; one
//! still open after MAX_ROUNDS rounds is an error. The value written is hi,
//! the least offset found to pass.
//!
//! The criterion (judge), with p the header's violation_delay_degrade_pct
//! that the kit's own groups carry:
//! - setup: the output ends within p % of VDD of the new value, and its
//!   delay from the data's 50 % point (dq) is at most (1 + p/100) times dq
//!   at the bracket's hi end (the data long before the closing edge);
//! - hold: the output's excursion from the captured value stays below p %
//!   of VDD. A delay-degradation form has no delay to degrade here: with
//!   the hold kept the output never moves, so the glitch on it is the
//!   measure of a disturbed state;
//! - min_pulse_width: the output ends within p % of VDD of the new value,
//!   the greater width of the two data edges is written.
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
/// Bisection rounds after round 0 at most: a bracket of up to
/// 2^14 x RESOLUTION = 8.2 ns closes within it (the widest here, at two
/// 1.5 ns slews, is 6.3 ns).
pub const MAX_ROUNDS: usize = 14;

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

/// Pass or fail of one probe from its records. `reference_dq` is the
/// setup search's dq at its hi end (None for the other kinds, and for the
/// hi end itself, which is its own reference). A missing record is an
/// error, never a verdict.
pub fn judge(p: &Probe, recs: &Records, reference_dq: Option<f64>, vdd: f64, degrade_pct: f64) -> Result<bool, String> {
    let get = |q: &str| {
        let k = format!("{}.{q}", p.id());
        recs.get(&k).copied().ok_or_else(|| format!("record {k} is missing"))
    };
    let rise = p.entry.data_rise;
    let (old, new) = if rise { (0.0, vdd) } else { (vdd, 0.0) };
    let tol = degrade_pct / 100.0 * vdd;
    Ok(match p.entry.kind {
        Kind::Setup => {
            let (end, dq) = (get("v_end")?, get("dq")?);
            let reference = reference_dq.unwrap_or(dq);
            (end - new).abs() <= tol && dq <= (1.0 + degrade_pct / 100.0) * reference
        }
        Kind::Hold => {
            let (hi, lo) = (get("v_max")?, get("v_min")?);
            (hi - old).max(old - lo) < tol
        }
        Kind::MinPulseWidth => (get("v_end")? - new).abs() <= tol,
    })
}

/// One search in progress.
#[derive(Clone, Debug)]
pub struct Search {
    pub entry: Entry,
    pub slew_en: f64,
    pub slew_data: Option<f64>,
    pub lo: f64,
    pub hi: f64,
    pub reference_dq: Option<f64>,
    /// The bracket from the ramps alone (deck::constraint::bracket).
    pub full: (f64, f64),
    /// The bracket the search started from, on which its probes' waveforms
    /// are placed: `full`, or a narrower one seeded from the nominal value.
    pub window: (f64, f64),
    /// Both ends of `window` simulated and found to fail and pass.
    pub checked: bool,
    /// Seeded, and widened to the full bracket when the seed did not hold.
    pub widened: bool,
    /// Probes simulated for this search.
    pub probes: usize,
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

impl Search {
    pub fn new(entry: Entry, slew_en: f64, slew_data: Option<f64>, c: &Conditions) -> Search {
        let full = bracket(entry.kind, slew_en, slew_data, c);
        Search { entry, slew_en, slew_data, lo: full.0, hi: full.1, reference_dq: None, full, window: full, checked: false, widened: false, probes: 0 }
    }
    /// A search whose bracket is seeded from the nominal value `v0`.
    pub fn seeded(entry: Entry, slew_en: f64, slew_data: Option<f64>, c: &Conditions, v0: f64) -> Search {
        let mut s = Search::new(entry, slew_en, slew_data, c);
        let ramp = f64::max(crate::deck::ramp_time(slew_en, c), slew_data.map_or(0.0, |sd| crate::deck::ramp_time(sd, c)));
        let w = SEED_REL * v0.abs() + SEED_ABS + SEED_RAMP * ramp;
        let (lo, hi) = (f64::max(s.full.0, v0 - w), f64::min(s.full.1, v0 + w));
        if lo < hi {
            s.window = (lo, hi);
            s.lo = lo;
            s.hi = hi;
        }
        s
    }
    fn seeded_now(&self) -> bool {
        self.window != self.full
    }
    /// Back to the full bracket, to be checked again.
    fn widen(&mut self) {
        self.window = self.full;
        self.lo = self.full.0;
        self.hi = self.full.1;
        self.checked = false;
        self.reference_dq = None;
        self.widened = true;
    }
    fn probe(&self, tag: Tag, offset: f64) -> Probe {
        let window = if tag == Tag::Ref { self.full } else { self.window };
        Probe { entry: self.entry, tag, offset, slew_en: self.slew_en, slew_data: self.slew_data, window }
    }
    /// The probes that check the bracket: both ends, and for a seeded
    /// setup search its reference at the full bracket's hi end.
    fn check_probes(&self) -> Vec<Probe> {
        let mut v = vec![self.probe(Tag::Lo, self.lo), self.probe(Tag::Hi, self.hi)];
        if self.entry.kind == Kind::Setup && self.seeded_now() {
            v.push(self.probe(Tag::Ref, self.full.1));
        }
        v
    }
    fn open(&self) -> bool {
        !self.checked || self.hi - self.lo > RESOLUTION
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

/// What a round's runner is asked: per unit (one cell at one point), the
/// probes of its deck. It returns per unit the records or the error.
pub type RoundRunner<'a> = dyn FnMut(usize, &[(String, Vec<Probe>)]) -> Vec<Result<Records, String>> + 'a;

/// Bisect every search of every unit (label, searches) by rounds, asking
/// `run` for each round's probes. A round simulates, per unit in one deck,
/// the ends of every search not yet checked (round 0: all of them; and a
/// seeded setup search's reference) and the midpoint of every checked one
/// still open. A seeded bracket that does not hold is widened to the full
/// one and checked in the next round; a full bracket that does not hold
/// is an error. Returns the searches closed (each hi the value), the
/// rounds run, the probes simulated and the searches widened; every
/// failure is named (unit, table, grid point) and none gets a value.
pub fn bisect(mut units: Vec<(String, Vec<Search>)>, vdd: f64, degrade_pct: f64, run: &mut RoundRunner<'_>) -> Result<(Vec<(String, Vec<Search>)>, usize, usize, usize), Vec<String>> {
    let mut errors = Vec::new();
    let mut probes_run = 0;
    let mut rounds = 0;
    let mut widened = 0;
    // Halvings per (unit, search): each is limited to MAX_ROUNDS.
    let mut halvings: Vec<Vec<usize>> = units.iter().map(|(_, ss)| vec![0; ss.len()]).collect();
    loop {
        let asks: Vec<(String, Vec<Probe>)> = units
            .iter()
            .map(|(u, ss)| (u.clone(), ss.iter().filter(|s| s.open()).flat_map(|s| if s.checked { vec![s.probe(Tag::Mid, 0.5 * (s.lo + s.hi))] } else { s.check_probes() }).collect::<Vec<_>>()))
            .filter(|a| !a.1.is_empty())
            .collect();
        if asks.is_empty() {
            break;
        }
        let k = rounds;
        probes_run += asks.iter().map(|a| a.1.len()).sum::<usize>();
        let got = run(k, &asks);
        rounds += 1;
        for ((u, probes), r) in asks.iter().zip(got) {
            let recs = match r {
                Ok(r) => r,
                Err(e) => {
                    errors.push(format!("{u}: round {k}: {e}"));
                    continue;
                }
            };
            let ui = units.iter().position(|(v, _)| v == u).expect("asked unit");
            let ss = &mut units[ui].1;
            for (si, s) in ss.iter_mut().enumerate() {
                let asked = probes.iter().filter(|p| p.entry == s.entry).count();
                if asked == 0 {
                    continue;
                }
                s.probes += asked;
                if s.checked {
                    let p = probes.iter().find(|p| p.entry == s.entry && p.tag == Tag::Mid).expect("asked midpoint");
                    match judge(p, &recs, s.reference_dq, vdd, degrade_pct) {
                        Ok(true) => s.hi = p.offset,
                        Ok(false) => s.lo = p.offset,
                        Err(e) => errors.push(format!("{u}: {}: round {k}: {e}", s.describe())),
                    }
                    halvings[ui][si] += 1;
                    if s.open() && halvings[ui][si] >= MAX_ROUNDS {
                        errors.push(format!("{u}: {}: {MAX_ROUNDS} rounds reached with the bracket [{:.4e}, {:.4e}] s still wider than {:.1e} s", s.describe(), s.lo, s.hi, RESOLUTION));
                    }
                    continue;
                }
                let (plo, phi) = (s.probe(Tag::Lo, s.lo), s.probe(Tag::Hi, s.hi));
                if s.entry.kind == Kind::Setup {
                    let reference = if s.seeded_now() { s.probe(Tag::Ref, s.full.1) } else { phi };
                    match recs.get(&format!("{}.dq", reference.id())) {
                        Some(d) => s.reference_dq = Some(*d),
                        None => {
                            errors.push(format!("{u}: {}: record {}.dq is missing", s.describe(), reference.id()));
                            continue;
                        }
                    }
                }
                let verdict = judge(&plo, &recs, s.reference_dq, vdd, degrade_pct).and_then(|l| Ok((l, judge(&phi, &recs, s.reference_dq, vdd, degrade_pct)?)));
                match verdict {
                    Err(e) => errors.push(format!("{u}: {}: {e}", s.describe())),
                    Ok((false, true)) => s.checked = true,
                    Ok(_) if s.seeded_now() => {
                        s.widen();
                        widened += 1;
                    }
                    Ok((l, h)) => errors.push(format!(
                        "{u}: {}: the bracket does not hold: lo {:.4e} s {} (must fail), hi {:.4e} s {} (must pass)",
                        s.describe(),
                        s.lo,
                        if l { "passes" } else { "fails" },
                        s.hi,
                        if h { "passes" } else { "fails" }
                    )),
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
            Some(n) => Search::seeded(e, se, sd, c, n.value(e).ok_or_else(|| format!("the nominal constraints of {} have no value for {}", n.cell, e.id()))?),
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
        min_pulse_width: MinPulseWidth { pin: l.enable.to_string(), related_output_pin: cell.output.to_string(), rise_constraint: written_pulse_width(&dr, &df), data_rise: dr, data_fall: df },
        rounds,
        probes,
        widened,
    })
}

/// The min_pulse_width Liberty carries: entry by entry the greater of the
/// two data edges' widths, and 0 where both are negative (a pulse that
/// never reaches the 50 % threshold already moves the latch, so every
/// pulse a timer measures is wide enough). The edges' own widths keep
/// their sign: they are what is fitted (predict::constraint_model).
pub fn written_pulse_width(data_rise: &Table, data_fall: &Table) -> Table {
    let g = greater(data_rise, data_fall);
    Table::new(g.index_1.clone(), g.index_2.clone(), g.values.iter().map(|r| r.iter().map(|v| v.max(0.0)).collect()).collect())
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

    /// Synthetic records of a probe: a latch whose setup passes from
    /// `threshold` on (the output reaches the new value, with a delay that
    /// grows as the offset nears it), whose hold keeps the state from
    /// `threshold` on, and whose pulse takes from `threshold` on.
    fn records(p: &Probe, threshold: f64, recs: &mut Records) {
        let vdd = 1.8;
        let pass = p.offset >= threshold;
        let (old, new) = if p.entry.data_rise { (0.0, vdd) } else { (vdd, 0.0) };
        let id = p.id();
        let (end, ext) = match p.entry.kind {
            Kind::Setup | Kind::MinPulseWidth => (if pass { new } else { old }, if pass { new } else { old }),
            Kind::Hold => (if pass { old } else { new }, if pass { old } else { new }),
        };
        // dq: 100 ps far from the threshold, 5 % more just past it, and the
        // reopened enable's long delay when the output did not move.
        let dq = if pass { if p.offset - threshold < 1e-11 { 105e-12 } else { 100e-12 } } else { 3e-9 };
        recs.insert(format!("{id}.dq"), dq);
        recs.insert(format!("{id}.v_end"), end);
        recs.insert(format!("{id}.v_max"), f64::max(old, ext));
        recs.insert(format!("{id}.v_min"), f64::min(old, ext));
    }

    fn units(c: &Conditions) -> Vec<(String, Vec<Search>)> {
        let s = |kind, rise, i, se, sd| Search::new(Entry { kind, data_rise: rise, i, j: 0 }, se, sd, c);
        vec![("cell x / point nominal".to_string(), vec![s(Kind::Setup, true, 0, 1e-11, Some(1e-11)), s(Kind::Hold, false, 1, 5e-10, Some(1e-11)), s(Kind::MinPulseWidth, true, 0, 1.5e-9, None)])]
    }

    /// The pass/fail thresholds of the synthetic latch of these tests.
    fn threshold(e: &Entry) -> f64 {
        match e.kind {
            Kind::Setup => 123.4e-12,
            Kind::Hold => -87.65e-12,
            Kind::MinPulseWidth => 0.3e-9,
        }
    }

    /// Monotone pass/fail: every search closes within the resolution just
    /// at or above its threshold, in the expected number of rounds, with
    /// one deck per unit and round.
    #[test]
    fn monotone_searches_close_at_their_threshold() {
        let c = cond();
        let th = threshold;
        let mut calls = Vec::new();
        let mut run = |k: usize, asks: &[(String, Vec<Probe>)]| -> Vec<Result<Records, String>> {
            calls.push((k, asks.len(), asks.iter().map(|a| a.1.len()).sum::<usize>()));
            asks.iter()
                .map(|(_, ps)| {
                    let mut r = Records::new();
                    for p in ps {
                        records(p, th(&p.entry), &mut r);
                    }
                    Ok(r)
                })
                .collect()
        };
        let (done, rounds, probes, _) = bisect(units(&c), 1.8, 10.0, &mut run).unwrap();
        for s in &done[0].1 {
            let t = th(&s.entry);
            assert!(s.hi >= t && s.hi - t <= RESOLUTION && s.lo < t, "{}: [{}, {}] vs {t}", s.describe(), s.lo, s.hi);
        }
        assert_eq!(calls[0], (0, 1, 6), "round 0: both ends of the three searches in one deck");
        assert!(calls[1..].iter().all(|c| c.1 == 1), "one deck per unit and round");
        assert_eq!(rounds, calls.len());
        assert!(rounds <= MAX_ROUNDS + 1);
        assert_eq!(probes, calls.iter().map(|c| c.2).sum::<usize>());
        assert_eq!(done[0].1.iter().map(|s| s.probes).sum::<usize>(), probes, "each probe counted on its search");
    }

    /// The setup judgement: the delay just past the limit of its
    /// degradation fails, just inside passes; the level just past p % of
    /// VDD from the new value fails, just inside passes. Hold: an
    /// excursion just below p % of VDD passes, at it fails, either side
    /// of the captured level. A missing record is an error.
    #[test]
    fn judge_limits_on_each_side() {
        let p = |kind, rise| Probe { entry: Entry { kind, data_rise: rise, i: 0, j: 0 }, tag: Tag::Mid, offset: 0.0, slew_en: 1e-11, slew_data: Some(1e-11), window: (0.0, 1e-9) };
        let rec = |p: &Probe, dq: f64, end: f64, max: f64, min: f64| {
            let mut r = Records::new();
            for (q, v) in [("dq", dq), ("v_end", end), ("v_max", max), ("v_min", min)] {
                r.insert(format!("{}.{q}", p.id()), v);
            }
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
        let hf = p(Kind::Hold, false);
        assert!(judge(&hf, &rec(&hf, r, 1.8, 1.8, 1.621), None, 1.8, 10.0).unwrap());
        assert!(!judge(&hf, &rec(&hf, r, 1.8, 1.8, 1.619), None, 1.8, 10.0).unwrap());
        let m = p(Kind::MinPulseWidth, false);
        assert!(judge(&m, &rec(&m, r, 0.17, 1.8, 0.0), None, 1.8, 10.0).unwrap());
        assert!(!judge(&m, &rec(&m, r, 0.19, 1.8, 0.0), None, 1.8, 10.0).unwrap());
        let mut missing = rec(&s, r, 1.8, 1.8, 0.0);
        missing.remove(&format!("{}.v_end", s.id()));
        assert!(judge(&s, &missing, Some(r), 1.8, 10.0).unwrap_err().contains("v_end is missing"));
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
    }

    /// Pass/fail that never settles (it flips with the round) keeps a
    /// bracket open: reaching MAX_ROUNDS before the resolution is an error
    /// naming the search; a search that needs MAX_ROUNDS rounds exactly
    /// closes.
    #[test]
    fn the_round_limit_reached_is_an_error() {
        let c = cond();
        let mut us = units(&c);
        // Widen the setup search beyond what MAX_ROUNDS halvings close.
        us[0].1[0].hi = us[0].1[0].lo + RESOLUTION * f64::powi(2.0, MAX_ROUNDS as i32) * 1.01;
        let th = us[0].1[0].lo + 1e-12;
        let mut run = |_k: usize, asks: &[(String, Vec<Probe>)]| -> Vec<Result<Records, String>> {
            asks.iter()
                .map(|(_, ps)| {
                    let mut r = Records::new();
                    for p in ps {
                        let t = match p.entry.kind {
                            Kind::Setup => th,
                            Kind::Hold => 0.0,
                            Kind::MinPulseWidth => 0.3e-9,
                        };
                        records(p, t, &mut r);
                    }
                    Ok(r)
                })
                .collect()
        };
        let e = bisect(us.clone(), 1.8, 10.0, &mut run).unwrap_err();
        assert!(e.len() == 1 && e[0].contains("setup_falling rise_constraint") && e[0].contains("14 rounds reached"), "{e:?}");
        us[0].1[0].hi = us[0].1[0].lo + RESOLUTION * f64::powi(2.0, MAX_ROUNDS as i32) * 0.99;
        assert!(bisect(us, 1.8, 10.0, &mut run).is_ok());
    }

    /// The bracket of every kit grid point is within what MAX_ROUNDS
    /// closes, at the widest slews of the kit's constraint grids.
    #[test]
    fn the_widest_bracket_closes_within_the_limit() {
        let c = cond();
        for kind in [Kind::Setup, Kind::Hold] {
            let (lo, hi) = bracket(kind, 1.5e-9, Some(1.5e-9), &c);
            assert!(hi - lo <= RESOLUTION * f64::powi(2.0, MAX_ROUNDS as i32), "{kind:?}");
        }
        let (lo, hi) = bracket(Kind::MinPulseWidth, 1.5e-9, None, &c);
        assert!(hi - lo <= RESOLUTION * f64::powi(2.0, MAX_ROUNDS as i32));
    }

    /// min_pulse_width takes the greater of the two data edges, entry by
    /// entry, whichever table is the greater there (both orders).
    #[test]
    fn the_pulse_width_is_the_greater_edge_in_either_order() {
        let a = Table::new(vec![1.0, 2.0], vec![], vec![vec![3.0], vec![1.0]]);
        let b = Table::new(vec![1.0, 2.0], vec![], vec![vec![2.0], vec![4.0]]);
        assert_eq!(greater(&a, &b).values, vec![vec![3.0], vec![4.0]]);
        assert_eq!(greater(&b, &a).values, vec![vec![3.0], vec![4.0]]);
        // The written width: the greater edge, 0 where both are negative
        // (and where one is negative it is the other, in either order).
        let c = Table::new(vec![1.0, 2.0, 3.0], vec![], vec![vec![-3.0], vec![-1.0], vec![2.0]]);
        let d = Table::new(vec![1.0, 2.0, 3.0], vec![], vec![vec![-2.0], vec![5.0], vec![-4.0]]);
        assert_eq!(written_pulse_width(&c, &d).values, vec![vec![0.0], vec![5.0], vec![2.0]]);
        assert_eq!(written_pulse_width(&d, &c).values, vec![vec![0.0], vec![5.0], vec![2.0]]);
    }

    /// Seeded brackets: a seed around the threshold closes at it (within
    /// the resolution) in fewer probes than the full bracket, and its setup
    /// reference is simulated at the full bracket's hi end on the full
    /// bracket's waveform; a seed that does not hold (the threshold outside
    /// it) is widened to the full bracket, counted, and still closes at the
    /// threshold; a full bracket that does not hold stays an error.
    #[test]
    fn seeded_brackets_close_or_widen_and_never_default() {
        let c = cond();
        let th = threshold;
        let seeded = |v: &dyn Fn(&Entry) -> f64| -> Vec<(String, Vec<Search>)> {
            units(&c).into_iter().map(|(u, ss)| (u, ss.into_iter().map(|s| Search::seeded(s.entry, s.slew_en, s.slew_data, &c, v(&s.entry))).collect())).collect()
        };
        let seen: std::cell::RefCell<Vec<Probe>> = std::cell::RefCell::new(Vec::new());
        let mut run = |_k: usize, asks: &[(String, Vec<Probe>)]| -> Vec<Result<Records, String>> {
            asks.iter()
                .map(|(_, ps)| {
                    let mut r = Records::new();
                    for p in ps {
                        seen.borrow_mut().push(*p);
                        records(p, th(&p.entry), &mut r);
                    }
                    Ok(r)
                })
                .collect()
        };
        let (full, _, full_probes, w0) = bisect(units(&c), 1.8, 10.0, &mut run).unwrap();
        assert_eq!(w0, 0);
        seen.borrow_mut().clear();
        let (done, _, probes, w) = bisect(seeded(&|e| th(e) + 10e-12), 1.8, 10.0, &mut run).unwrap();
        assert_eq!(w, 0, "the seeds hold");
        assert!(probes < full_probes, "{probes} probes seeded, {full_probes} on the full brackets");
        for (s, f) in done[0].1.iter().zip(&full[0].1) {
            let t = th(&s.entry);
            assert!(s.hi >= t && s.hi - t <= RESOLUTION && !s.widened, "{}", s.describe());
            assert!(s.window != s.full && f.window == f.full);
        }
        let seen = seen.borrow().clone();
        let r: Vec<&Probe> = seen.iter().filter(|p| p.tag == Tag::Ref).collect();
        assert_eq!(r.len(), 1, "one reference, of the setup search");
        assert!(r[0].entry.kind == Kind::Setup && r[0].offset == done[0].1[0].full.1 && r[0].window == done[0].1[0].full);
        assert!(seen.iter().filter(|p| p.tag != Tag::Ref).all(|p| p.window != done[0].1[0].full || p.entry.kind != Kind::Setup), "the other setup probes sit on the seeded window");
        // Seeds far from the thresholds (above, then below): widened, closed.
        for off in [1.5e-9, -2.0e-9] {
            let (done, _, _, w) = bisect(seeded(&|e| th(e) + off), 1.8, 10.0, &mut run).unwrap();
            assert!(w >= 1, "{off}");
            for s in &done[0].1 {
                let t = th(&s.entry);
                assert!(s.hi >= t && s.hi - t <= RESOLUTION, "{off}: {}", s.describe());
                assert!(!s.widened || s.window == s.full, "{off}: a widened search ends on its full bracket");
            }
            assert_eq!(done[0].1.iter().filter(|s| s.widened).count(), w);
        }
        // The hold threshold outside even the full bracket: an error.
        let mut bad = |_k: usize, asks: &[(String, Vec<Probe>)]| -> Vec<Result<Records, String>> {
            asks.iter()
                .map(|(_, ps)| {
                    let mut r = Records::new();
                    for p in ps {
                        let t = if p.entry.kind == Kind::Hold { -1.0 } else { th(&p.entry) };
                        records(p, t, &mut r);
                    }
                    Ok(r)
                })
                .collect()
        };
        let e = bisect(seeded(&|e| th(e)), 1.8, 10.0, &mut bad).unwrap_err();
        assert!(e.len() == 1 && e[0].contains("hold_falling") && e[0].contains("the bracket does not hold"), "{e:?}");
    }
}
