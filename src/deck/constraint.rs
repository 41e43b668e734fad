//! A latch's timing-constraint decks (decks/latch_constraint_point.sp): one
//! transient per probe, that is per (kind, edge of the data pin, grid
//! point, offset). The waveforms of every probe and the bracket each
//! search starts from are fixed here; sim::constraint chooses the offsets
//! and judges the records.
//!
//! Setup and hold share one waveform: the enable starts high with the data
//! at the old value (transparent, so the operating point is that value),
//! the data moves to the new value with its 50 % point at t_d and the
//! enable falls with its 50 % point at t_g, both at their grid slews. The
//! setup offset is s = t_g - t_d (the data before the closing edge is
//! positive), the hold offset h = t_d - t_g (the data after it is
//! positive), as Liberty's setup_falling and hold_falling measure them.
//! Setup passes when the output ends at the new value, hold when it keeps
//! the old (captured) one. A Liberty constraint's rise_constraint is the
//! constrained pin rising, so the probes of rise_constraint move the data
//! from low to high.
//!
//! min_pulse_width: the enable starts high with the data at the old value,
//! closes with a fast edge, the data moves to the new value with a fast
//! edge while it is closed, then the enable pulses high with its grid slew
//! on both edges and a width w between its 50 % points. Every pulse is
//! full swing, as a timer reads a pulse: a ramp of the table's slew from 0
//! to VDD, a plateau at VDD of w less the full ramp's width, and a ramp
//! back to 0; at the bracket's lo end the plateau is empty (a triangle
//! touching VDD), the narrowest full-swing pulse. It passes when the output
//! ends at the new value.
//!
//! Every probe then opens the enable again (fast edge) after the time at
//! which it is judged: the output follows the data's final value, so the
//! data-to-output crossing the deck measures always exists. In a probe
//! whose output did not move before, that crossing comes after the reopen,
//! so its delay is long and the setup judgement fails it on the delay too.
use super::template::{fill, LATCH_CONSTRAINT_POINT};
use super::{num, ramp_time, Conditions, LATCH_FAST_EDGE, LATCH_SETTLE};
use crate::cells::{CellDef, Latch};

/// The three searches of a latch.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Kind {
    Setup,
    Hold,
    MinPulseWidth,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Setup => "setup",
            Kind::Hold => "hold",
            Kind::MinPulseWidth => "mpw",
        }
    }
    /// Liberty's timing_type.
    pub fn timing_type(self) -> &'static str {
        match self {
            Kind::Setup => "setup_falling",
            Kind::Hold => "hold_falling",
            Kind::MinPulseWidth => "min_pulse_width",
        }
    }
}

/// Which end of a search's bracket, or its midpoint, a probe simulates.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Tag {
    Lo,
    Hi,
    Mid,
    /// The setup reference: beyond the full bracket's hi end (the data
    /// long before the closing edge), on a waveform of its own.
    Ref,
}

impl Tag {
    pub fn name(self) -> &'static str {
        match self {
            Tag::Lo => "lo",
            Tag::Hi => "hi",
            Tag::Mid => "mid",
            Tag::Ref => "ref",
        }
    }
}

/// One search: a kind, the data pin's edge and a grid point. `i` indexes
/// the enable's slews (index_1, related_pin_transition), `j` the data's
/// (index_2, constrained_pin_transition; 0 for min_pulse_width, whose data
/// edge is fast).
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Entry {
    pub kind: Kind,
    /// The data pin rises (rise_constraint) or falls (fall_constraint).
    /// For min_pulse_width: the data's edge before the pulse.
    pub data_rise: bool,
    pub i: usize,
    pub j: usize,
}

impl Entry {
    pub fn id(&self) -> String {
        format!("{}.{}.{}.{}", self.kind.name(), if self.data_rise { "rise" } else { "fall" }, self.i, self.j)
    }
}

/// One transient: a search at one offset (s, h or w, in seconds).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Probe {
    pub entry: Entry,
    pub tag: Tag,
    pub offset: f64,
    /// The enable's table slew (s, 20-80 % of the kit's thresholds).
    pub slew_en: f64,
    /// The data's table slew; None for min_pulse_width (fast edge).
    pub slew_data: Option<f64>,
    /// The bracket the waveform is placed for (its earliest and latest
    /// data edge): the search's starting bracket, fixed for every probe of
    /// the search so that only the offset moves between its rounds.
    pub window: (f64, f64),
}

impl Probe {
    /// The record prefix: `<entry id>.<tag>`.
    pub fn id(&self) -> String {
        format!("{}.{}", self.entry.id(), self.tag.name())
    }
}

/// The quantities every probe records.
pub const PROBE_QUANTITIES: [&str; 4] = ["dq", "v_max", "v_min", "v_end"];

/// Time after the data's or the pulse's last possible edge before the
/// output is judged: several times the latch's D->Q and GATE->Q delays at
/// the smallest load (under 0.3 ns at nominal).
pub const JUDGE_SETTLE: f64 = 1.0e-9;

/// The bracket [lo, hi] a search starts from, from the two ramps (0-100 %)
/// alone, so that lo fails and hi passes by construction of the waveform
/// (round 0 simulates both and checks it):
/// - setup: at lo the data's ramp starts LATCH_SETTLE after the enable's
///   has ended (the latch is closed: the old value stays); at hi the
///   data's ramp ends JUDGE_SETTLE before the enable's starts;
/// - hold: at lo the data's ramp ends JUDGE_SETTLE before the enable's
///   starts (the output follows: the captured value is lost); at hi it
///   starts LATCH_SETTLE after the enable's has ended;
/// - min_pulse_width: lo is the narrowest full-swing pulse, the triangle
///   of one full ramp up and one down (full_swing_width); where it already
///   passes it is the value (sim::constraint's floor), so lo need not
///   fail. hi is that pulse with JUDGE_SETTLE of plateau at VDD.
pub fn bracket(kind: Kind, slew_en: f64, slew_data: Option<f64>, c: &Conditions) -> (f64, f64) {
    let tr_g = ramp_time(slew_en, c);
    let tr_d = slew_data.map_or(LATCH_FAST_EDGE, |s| ramp_time(s, c));
    let half = 0.5 * (tr_g + tr_d);
    match kind {
        Kind::Setup => (-(half + LATCH_SETTLE), half + JUDGE_SETTLE),
        Kind::Hold => (-(half + JUDGE_SETTLE), half + LATCH_SETTLE),
        Kind::MinPulseWidth => {
            let w = full_swing_width(slew_en, c);
            (w, w + JUDGE_SETTLE)
        }
    }
}

/// The width between the 50 % points (the kit's input thresholds) of the
/// narrowest full-swing pulse at an enable slew: one full ramp (0-100 %,
/// deck::ramp_time: the 20-80 % slew over 0.6) up to VDD and one down,
/// tr (2 - (rise threshold + fall threshold) / 100); the ramp itself at
/// 50 % thresholds.
pub fn full_swing_width(slew_en: f64, c: &Conditions) -> f64 {
    ramp_time(slew_en, c) * (2.0 - (c.input_threshold_pct_rise + c.input_threshold_pct_fall) / 100.0)
}

/// Start of a ramp of length `tr` that crosses `pct` % of the swing at `t`.
fn ramp_start(t: f64, tr: f64, rising: bool, pct: f64) -> f64 {
    if rising {
        t - tr * pct / 100.0
    } else {
        t - tr * (1.0 - pct / 100.0)
    }
}

fn pwl(points: &[(f64, f64)]) -> String {
    points.iter().map(|(t, v)| format!("{} {}", num(*t), num(*v))).collect::<Vec<_>>().join(" ")
}

/// A plateau shorter than this is drawn as the triangle of full height: the
/// deck's numbers (num) cannot hold two PWL times closer than about 1e-15 s
/// apart at these times, and ngspice warns on equal ones.
const MIN_PLATEAU: f64 = 5e-15;

/// The rendered transient of one probe.
pub fn probe_block(cell: &CellDef, l: &Latch, p: &Probe, c: &Conditions, load: f64) -> String {
    let v = c.vdd;
    let (th_r, th_f) = (c.input_threshold_pct_rise, c.input_threshold_pct_fall);
    let tr_g = ramp_time(p.slew_en, c);
    let (lo, hi) = p.window;
    let rise = p.entry.data_rise;
    let (old, new) = if rise { (0.0, v) } else { (v, 0.0) };
    let th_d = if rise { th_r } else { th_f };
    let edge_word = if rise { "rise" } else { "fall" };
    let (en_pwl, data_pwl, t_chk, sequence, criterion) = match p.entry.kind {
        Kind::Setup | Kind::Hold => {
            let tr_d = ramp_time(p.slew_data.expect("setup and hold have a data slew"), c);
            // t_g is placed so that the data's earliest ramp (the window's
            // end that puts it first) and the enable's ramp both start at
            // least LATCH_SETTLE after time 0; the output is judged
            // JUDGE_SETTLE after the later of the data's latest ramp and
            // the enable's ramp has ended. On the full bracket the data's
            // ends rule both (each end is JUDGE_SETTLE or LATCH_SETTLE
            // beyond the ramps); a narrower window, seeded from the nominal
            // result, may leave them to the enable.
            let first = if p.entry.kind == Kind::Setup { hi } else { -lo };
            let last = if p.entry.kind == Kind::Setup { -lo } else { hi };
            let en_before = tr_g * (1.0 - th_f / 100.0);
            let t_g = LATCH_SETTLE + f64::max(first + tr_d, en_before);
            let t_d = if p.entry.kind == Kind::Setup { t_g - p.offset } else { t_g + p.offset };
            let gs = ramp_start(t_g, tr_g, false, th_f);
            let ds = ramp_start(t_d, tr_d, rise, th_d);
            let t_chk = t_g + f64::max(last + tr_d, tr_g - en_before) + JUDGE_SETTLE;
            let t_open = t_chk + LATCH_FAST_EDGE;
            let en = pwl(&[(0.0, v), (gs, v), (gs + tr_g, 0.0), (t_open, 0.0), (t_open + LATCH_FAST_EDGE, v)]);
            let d = pwl(&[(0.0, old), (ds, old), (ds + tr_d, new)]);
            let seq = format!(
                "The enable starts high with the data at {} (the operating point holds it), the data's 50 % point is at {}, the enable's falling 50 % point at {}; the output is judged at {}, then the enable opens again at {}.",
                num(old),
                num(t_d),
                num(t_g),
                num(t_chk),
                num(t_open)
            );
            let crit = if p.entry.kind == Kind::Setup {
                "setup passes when the output ends within violation_delay_degrade_pct of VDD of the new value and its delay from the data (dq) is at most (1 + violation_delay_degrade_pct/100) times dq of the reference probe (the data long before the closing edge)".to_string()
            } else {
                "hold passes when the output's excursion from the captured (old) value stays below violation_delay_degrade_pct of VDD up to the judging time".to_string()
            };
            (en, d, t_chk, seq, crit)
        }
        Kind::MinPulseWidth => {
            let t_close = 0.1e-9;
            let t_dc = t_close + LATCH_FAST_EDGE + LATCH_SETTLE;
            let ps = t_dc + LATCH_FAST_EDGE + LATCH_SETTLE;
            let w = p.offset;
            // Full swing: a plateau of w less the narrowest pulse's width,
            // or none (the triangle touching VDD) when that is below what a
            // PWL time can hold apart. A narrower pulse is not one a timer
            // reads, and no search asks for it.
            let full = full_swing_width(p.slew_en, c);
            assert!(w >= full - MIN_PLATEAU, "{}: a pulse of {w} s is narrower than the full-swing {full} s", p.id());
            let mut pts = vec![(0.0, v), (t_close, v), (t_close + LATCH_FAST_EDGE, 0.0), (ps, 0.0)];
            if w - full >= MIN_PLATEAU {
                let fs = ps + tr_g + (w - full);
                pts.extend([(ps + tr_g, v), (fs, v), (fs + tr_g, 0.0)]);
            } else {
                pts.extend([(ps + tr_g, v), (ps + 2.0 * tr_g, 0.0)]);
            }
            // The pulse ends by ps + 2 tr_g + w - full <= ps + 2 tr_g + hi.
            let t_chk = ps + tr_g + hi + tr_g + JUDGE_SETTLE;
            let t_open = t_chk + LATCH_FAST_EDGE;
            pts.extend([(t_open, 0.0), (t_open + LATCH_FAST_EDGE, v)]);
            let d = pwl(&[(0.0, old), (t_dc, old), (t_dc + LATCH_FAST_EDGE, new)]);
            let seq = format!(
                "The enable starts high with the data at {} (the operating point holds it), closes at {}, the data moves to {} at {} with both edges fast, and the enable pulses high from {} with a width of {} s between its 50 % points; the output is judged at {}, then the enable opens again at {}.",
                num(old),
                num(t_close),
                num(new),
                num(t_dc),
                num(ps),
                num(w),
                num(t_chk),
                num(t_open)
            );
            let crit = "min_pulse_width passes when, after a full-swing pulse, the output ends within violation_delay_degrade_pct of VDD of the new value".to_string();
            (pwl(&pts), d, t_chk, seq, crit)
        }
    };
    let t_open = t_chk + LATCH_FAST_EDGE;
    let tstop = t_open + LATCH_FAST_EDGE + JUDGE_SETTLE;
    let pct = |p: f64| num(v * p / 100.0);
    let slews = match p.slew_data {
        Some(sd) => num(sd),
        None => format!("fast ({} s ramp)", num(LATCH_FAST_EDGE)),
    };
    let vars: Vec<(&str, String)> = vec![
        ("KIND", p.entry.kind.timing_type().to_string()),
        ("DATA", l.data_in.to_string()),
        ("EDGE", edge_word.to_string()),
        ("ENABLE", l.enable.to_string()),
        ("I", p.entry.i.to_string()),
        ("J", p.entry.j.to_string()),
        ("TAG", p.tag.name().to_string()),
        ("OFFSET", num(p.offset)),
        ("SLEW_EN", num(p.slew_en)),
        ("SLEW_DATA", slews),
        ("LOAD", num(load)),
        ("SEQUENCE", sequence),
        ("CRITERION", criterion),
        ("EN_LC", l.enable.to_lowercase()),
        ("DATA_LC", l.data_in.to_lowercase()),
        ("EN_PWL", en_pwl),
        ("DATA_PWL", data_pwl),
        ("TSTEP", num(1e-12)),
        ("TSTOP", num(tstop)),
        ("TMAX", num(probe_tmax(p.slew_en, c))),
        ("VIN_TH", pct(th_d)),
        ("DATA_EDGE", edge_word.to_string()),
        ("OUTPUT", cell.output.to_lowercase()),
        ("VOUT_TH", pct(if rise { c.output_threshold_pct_rise } else { c.output_threshold_pct_fall })),
        ("OUT_EDGE", edge_word.to_string()),
        ("T_CHK", num(t_chk)),
        ("ID", p.id()),
    ];
    fill(LATCH_CONSTRAINT_POINT, &vars)
}

/// The largest time step of a probe (see probe_tmax). The sources'
/// corners are breakpoints and the transitions are stepped by the
/// truncation error; the limit rules the idle stretches, most of a probe.
/// Measured on dlxtp_1 at the nominal point and two training points (a
/// corner and a dVth-pair end, 126 values, each search closed to 0.02 ps;
/// the report, "Latch constraints at every design point"): against 5 ps,
/// 20 ps moved no threshold by more than 0.21 ps where the enable's slew
/// is 0.5 ns or less, but setup_falling by up to 0.38 ps at the 1.5 ns
/// enable slew, where 15 ps moved it by up to 0.25 ps (10 ps: 0.33 ps).
/// With the bisection, 20 ps everywhere took 0.53 to 0.56 of its CPU time
/// at 5 ps, 10 ps everywhere 0.63 to 0.67.
pub const PROBE_TMAX: f64 = 20e-12;
/// The largest time step of a probe whose enable ramp (0-100 %) is longer
/// than SLOW_ENABLE_RAMP (the kit grid's 1.5 ns slew, a 2.5 ns ramp, where
/// the latch decides during the ramp and the limit, not the truncation
/// error, sets the steps).
pub const PROBE_TMAX_SLOW: f64 = 15e-12;
pub const SLOW_ENABLE_RAMP: f64 = 1.0e-9;

/// The largest time step of a probe at an enable slew.
pub fn probe_tmax(slew_en: f64, c: &Conditions) -> f64 {
    if ramp_time(slew_en, c) > SLOW_ENABLE_RAMP {
        PROBE_TMAX_SLOW
    } else {
        PROBE_TMAX
    }
}

/// The probes' tolerance, set in .control before the first transient: the
/// deck's reltol=1e-4 is for the cell deck's picoamp leakage and its delays
/// to 0.3 %; a probe is judged pass or fail at a 10 % criterion and its
/// offset resolved to 0.5 ps, where 1e-3 moves the found constraint by
/// less than the resolution at the nominal point and costs a fraction of
/// the time (the report, "Latch constraints at every design point").
pub const PROBE_OPTIONS: &str = "* the probes' tolerance (deck::constraint::PROBE_OPTIONS)\noption reltol=1e-3\n";

/// A latch's constraint deck: the cell deck (decks/cell.sp) with the data
/// and enable on PWL sources, no leakage and the probes as its transients.
pub fn constraint_deck(models: &super::Models, cell: &CellDef, netlist: &super::Netlist, point: &crate::point::Coded, cond: &Conditions, probes: &[Probe], load: f64, title: &str) -> String {
    let l = cell.latch.as_ref().expect("constraint decks are a latch's");
    let phys = point.to_physical();
    let scaled = netlist.scaled(&phys);
    let dut_ports = super::dut_ports(cell);
    let sources: Vec<String> = cell.inputs.iter().map(|p| format!("v{} {} 0 pwl(0 0 1e-9 0)", p.to_lowercase(), p.to_lowercase())).collect();
    let mut body = format!("* ---- timing constraints of {} against {} (sim::constraint), one transient per probe\n", l.data_in, l.enable);
    body.push_str(PROBE_OPTIONS);
    for p in probes {
        body.push_str(&probe_block(cell, l, p, cond, load));
    }
    fill(
        super::template::CELL,
        &[
            ("TITLE", title.to_string()),
            ("MODELS", models.deck_lines()),
            ("TEMP", format!("{}", cond.temp_c)),
            ("NETLIST", scaled.text()),
            ("VDD", num(cond.vdd)),
            ("DUT_PORTS", dut_ports.join(" ")),
            ("CELL", cell.name.to_string()),
            ("INPUT_SOURCES", sources.join("\n")),
            ("OUTPUT", cell.output.to_lowercase()),
            ("DELVTO", super::vth::delvto_block(netlist, &phys)),
            ("LEAKAGE", "* leakage: none in a timing-constraint deck\n".to_string()),
            ("ARCS", body),
            ("HOLDS", String::new()),
        ],
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cond() -> Conditions {
        crate::sim::characterise::kit_conditions(&crate::deck::Kit::locate("sky130A").expect("sky130A under $PDK_ROOT")).unwrap()
    }

    /// The PWL points of source `name` in a rendered probe.
    fn pwl_of(text: &str, name: &str) -> Vec<(f64, f64)> {
        let at = text.find(&format!("alter @v{name}[pwl] = [ ")).unwrap();
        let rest = &text[at..];
        let body = &rest[rest.find("= [").unwrap() + 3..];
        let body = &body[..body.find(']').unwrap()];
        let v: Vec<f64> = body.split_whitespace().map(|x| x.parse().unwrap()).collect();
        v.chunks(2).map(|c| (c[0], c[1])).collect()
    }

    /// The times at which a PWL waveform crosses `level` (linear pieces).
    fn crossings(w: &[(f64, f64)], level: f64) -> Vec<f64> {
        w.windows(2)
            .filter_map(|p| {
                let ((t0, v0), (t1, v1)) = (p[0], p[1]);
                ((v0 - level) * (v1 - level) < 0.0).then(|| t0 + (level - v0) / (v1 - v0) * (t1 - t0))
            })
            .collect()
    }

    fn latch() -> (&'static CellDef, &'static Latch) {
        let c = crate::cells::find("dlxtp_1").unwrap();
        (c, c.latch.as_ref().unwrap())
    }

    /// Setup and hold offsets are where the waveforms put them: s = t_g -
    /// t_d and h = t_d - t_g between the 50 % points, the data moving in
    /// the edge's direction, at every end of the brackets and within; the
    /// data's ramp starts after time 0 and the enable's reopening comes
    /// after the judging time.
    #[test]
    fn setup_and_hold_offsets_are_the_waveforms() {
        let c = cond();
        let (cell, l) = latch();
        let half = c.vdd / 2.0;
        for kind in [Kind::Setup, Kind::Hold] {
            for rise in [true, false] {
                for (se, sd) in [(0.01e-9, 1.5e-9), (1.5e-9, 0.01e-9), (0.5e-9, 0.5e-9)] {
                    let (lo, hi) = bracket(kind, se, Some(sd), &c);
                    // The full bracket, and narrow seeded windows on either
                    // side of 0 (the enable's ramp then rules the placement).
                    // And the one-offset window of a setup reference beyond hi.
                    let r = hi + 0.3e-9;
                    for (wlo, whi, offs) in [(lo, hi, vec![lo, hi, 0.5 * (lo + hi), -0.1234e-9]), (r, r, vec![r]), (-0.05e-9, 0.08e-9, vec![-0.05e-9, 0.08e-9, 0.01e-9]), (0.1e-9, 0.3e-9, vec![0.1e-9, 0.3e-9]), (-0.3e-9, -0.2e-9, vec![-0.3e-9, -0.25e-9])] {
                    for off in offs {
                        let p = Probe { entry: Entry { kind, data_rise: rise, i: 0, j: 0 }, tag: Tag::Mid, offset: off, slew_en: se, slew_data: Some(sd), window: (wlo, whi) };
                        let t = probe_block(cell, l, &p, &c, 0.5e-15);
                        let (g, d) = (pwl_of(&t, "gate"), pwl_of(&t, "d"));
                        let (tg, td) = (crossings(&g, half), crossings(&d, half));
                        assert_eq!(td.len(), 1, "{t}");
                        assert_eq!(tg.len(), 2, "the closing edge and the reopening: {t}");
                        let got = if kind == Kind::Setup { tg[0] - td[0] } else { td[0] - tg[0] };
                        assert!((got - off).abs() < 2e-15, "{kind:?} {rise} {se} {sd}: {got} vs {off}");
                        assert_eq!(d.last().unwrap().1 > d[0].1, rise, "the data moves in the edge's direction");
                        assert!(d[1].0 > 0.0 && g[1].0 > 0.0);
                        let chk: f64 = t.lines().find(|x| x.starts_with("meas tran yend")).unwrap().rsplit("at=").next().unwrap().parse().unwrap();
                        assert!(tg[1] > chk && d.last().unwrap().0 < chk, "judged before the reopening, after the data's edge");
                        assert!(g[2].0 < chk, "judged after the enable's closing ramp has ended: {g:?} {chk}");
                    }
                    }
                }
            }
        }
    }

    /// min_pulse_width: the enable's width between its 50 % points is the
    /// offset, every pulse full swing (it reaches VDD and 0): at the
    /// bracket's lo end the triangle of one full ramp up and down (the
    /// narrowest), just above it, and at the hi end; the data's edge comes
    /// while the enable is closed, before the pulse.
    #[test]
    fn the_pulse_width_is_the_offset() {
        let c = cond();
        let (cell, l) = latch();
        let half = c.vdd / 2.0;
        for se in [0.01e-9, 0.5e-9, 1.5e-9] {
            let full = ramp_time(se, &c);
            let (lo, hi) = bracket(Kind::MinPulseWidth, se, None, &c);
            assert_eq!(lo, full_swing_width(se, &c), "the bracket starts at the narrowest full-swing pulse");
            assert!((lo - full).abs() < 1e-18, "one full ramp at 50 % thresholds");
            for w in [lo, lo + 2e-15, full + 1e-13, 1.7 * full, hi] {
                let p = Probe { entry: Entry { kind: Kind::MinPulseWidth, data_rise: false, i: 0, j: 0 }, tag: Tag::Mid, offset: w, slew_en: se, slew_data: None, window: (lo, hi) };
                let t = probe_block(cell, l, &p, &c, 0.5e-15);
                let g = pwl_of(&t, "gate");
                let x = crossings(&g, half);
                assert_eq!(x.len(), 4, "close, pulse up and down, reopen: {t}");
                assert!((x[2] - x[1] - w).abs() < 6e-15, "{se} {w}: {}", x[2] - x[1]);
                assert!(g.windows(2).all(|p| p[1].0 > p[0].0), "PWL times increase: {g:?}");
                let peak = g.iter().filter(|(t, _)| *t > x[1] && *t < x[2]).map(|p| p.1).fold(f64::MIN, f64::max);
                assert_eq!(peak, c.vdd, "{se} {w}: full swing");
                let ramps: Vec<f64> = g.windows(2).filter(|p| (p[1].1 - p[0].1).abs() == c.vdd && p[0].0 > x[0]).map(|p| p[1].0 - p[0].0).collect();
                assert!(ramps.len() >= 2 && (ramps[0] - full).abs() < 1e-15 && (ramps[1] - full).abs() < 1e-15, "{se} {w}: both pulse ramps of the table's slew: {g:?}");
                let d = crossings(&pwl_of(&t, "d"), half);
                assert!(d.len() == 1 && d[0] > x[0] && d[0] < x[1]);
            }
        }
    }

    /// A pulse narrower than full swing is no probe this deck draws.
    #[test]
    #[should_panic(expected = "narrower than the full-swing")]
    fn a_pulse_below_full_swing_is_refused() {
        let c = cond();
        let (cell, l) = latch();
        let (lo, hi) = bracket(Kind::MinPulseWidth, 0.5e-9, None, &c);
        let p = Probe { entry: Entry { kind: Kind::MinPulseWidth, data_rise: true, i: 0, j: 0 }, tag: Tag::Mid, offset: lo - 1e-12, slew_en: 0.5e-9, slew_data: None, window: (lo, hi) };
        probe_block(cell, l, &p, &c, 0.5e-15);
    }

    /// The deck is the same bytes for the same probes, and another offset
    /// is another deck (the cache key).
    #[test]
    fn the_deck_is_deterministic() {
        let kit = crate::deck::Kit::locate("sky130A").unwrap();
        let (cell, _) = latch();
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let (setup, _, _) = crate::sim::characterise::Setup::from_kit(kit, root, vec![cell]).unwrap();
        let p = |off: f64| vec![Probe { entry: Entry { kind: Kind::Setup, data_rise: true, i: 1, j: 2 }, tag: Tag::Mid, offset: off, slew_en: 0.5e-9, slew_data: Some(1.5e-9), window: (-3e-9, 3e-9) }];
        let deck = |off: f64| constraint_deck(&setup.models, cell, &setup.netlists[cell.name], &crate::point::Coded::NOMINAL, &setup.cond, &p(off), 0.5e-15, "t");
        assert_eq!(deck(0.1e-9), deck(0.1e-9));
        assert_ne!(deck(0.1e-9), deck(0.1e-9 + 0.5e-12));
    }
}
