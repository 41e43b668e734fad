//! The specification's limits and figures, in one place: the held-out
//! accuracy limits ("Proof"), the kit-agreement medians and their wider
//! bounds, the timed-path limit and the corner the cells are characterised
//! at. The product judges its verdicts by them (`irsmith validate`, what
//! `predict` leaves out), the gates check by them, and a test compares each
//! with SPEC.md, which records them with their section.
use crate::validate::compare::Limit;

/// The specification's held-out limits ("Proof"): delay worst error 5 % or
/// 2 ps, whichever is larger; internal energy 5 % or 1 fJ per transition;
/// leakage 5 % or 1 pA per state.
pub const DELAY_LIMIT: Limit = Limit { rel: 0.05, abs: 2e-12 };
pub const ENERGY_LIMIT: Limit = Limit { rel: 0.05, abs: 1e-15 };
pub const LEAKAGE_LIMIT: Limit = Limit { rel: 0.05, abs: 1e-12 };
/// Pin capacitance: the specification's 5 % relative limit; it names no
/// absolute floor for capacitance, so none is used.
pub const PIN_CAP_LIMIT: Limit = Limit { rel: 0.05, abs: 0.0 };
/// Timing sense must match the simulated direction exactly.
pub const SENSE_LIMIT: Limit = Limit { rel: 0.0, abs: 0.0 };
/// The specification's kit-agreement limits at the nominal point: median
/// error over a cell's delay tables 25 % (plain netlists), over its power
/// tables 40 %.
pub const KIT_DELAY_MEDIAN: f64 = 0.25;
pub const KIT_POWER_MEDIAN: f64 = 0.40;
/// Wider kit-median bounds, one figure per table class, each at most twice
/// the specification's (its CI paragraph: "a wider bound needs a measured
/// reason, and is one figure for a class of arcs, twice this brief's at
/// most"). SPEC.md gives each with its measured reason from a named run;
/// the kit gate applies one to a class of a cell where that cell's own hvt
/// copy, re-measured on the run being judged, is within the specification's
/// figure, whatever other cells the run holds (src/check/kit_gate.rs).
pub const KIT_WIDER: &[(&str, f64)] = &[("cell_rise", 0.33)];
/// The wider bound of a cell's pooled median over its delay and transition
/// tables, under the same CI paragraph and the same rule as KIT_WIDER: a
/// fixed figure that applies to a cell where its own hvt copy's pooled
/// median is within the specification's 25 %. Measured reason, from a named
/// run: SPEC.md, "A wider kit bound for the pooled delay median".
pub const KIT_WIDER_POOLED_DELAY: f64 = 0.26;
/// The wider bound of a latch cell's pooled median over its delay and
/// transition tables: the latch's arcs (GATE->Q, timing_type rising_edge;
/// D->Q, the transparent path through the latch's storage loop) are a class
/// of arcs of their own, told from the combinational cells' by the cell's
/// latch group, not by their error. A fixed figure (the specification's CI
/// paragraph: a measured reason, one figure for a class of arcs, at most
/// twice the figure), derived as KIT_WIDER_POOLED_DELAY's was: the
/// specification's 25 % plus the least pooled shift (ours minus the hvt
/// copy's) over the latch cells of the named run, rounded down to a whole
/// percent. That run, `irsmith check kit` at the nominal point on
/// 2026-12-18: dlxtp_1 28.9 % ours, 18.2 % its hvt copy, a shift of 10.63
/// points, so 35.63 %, rounded down to 35 %. It applies to a latch cell
/// where that cell's own hvt copy's pooled median is within 25 % on the
/// run being judged, whatever other cells the run holds.
pub const KIT_WIDER_POOLED_DELAY_LATCH: f64 = 0.35;

/// Arc classes and the limit each is judged by. Transitions are judged by
/// the delay limit: they are delay tables of the same timing group.
pub const TABLE_CLASSES: [(&str, Limit); 6] = [
    ("cell_rise", DELAY_LIMIT),
    ("cell_fall", DELAY_LIMIT),
    ("rise_transition", DELAY_LIMIT),
    ("fall_transition", DELAY_LIMIT),
    ("rise_power", ENERGY_LIMIT),
    ("fall_power", ENERGY_LIMIT),
];

/// The specification's timed-path limit: |sta - spice| / spice.
pub const PATH_LIMIT: f64 = 0.10;
/// Supply and temperature of the tt corner the cells are characterised at.
pub const VDD: f64 = 1.8;
pub const TEMP_C: f64 = 25.0;
pub const CORNER: &str = "tt";
/// The specification's CI budget (CI: "ends within 60 minutes"), in
/// minutes: the reason for the CI sample (crate::scope). A run is measured
/// against it from the `==== stage` lines of its log (reports/irsmith.md,
/// "CI budget"); no gate times itself.
pub const CI_MINUTES: u32 = 60;
