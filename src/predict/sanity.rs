//! Checks on a model file before it is used, and on what it predicts at
//! the requested point before anything is written. A model that fails is
//! an error naming the cell and the entry; nothing is written from it.
//!
//! The checks walk the model through `coefficient_sets` and the predicted
//! CellResult, not through the fitting code, so a change in how a response
//! is fitted needs only its coefficients listed there.
use super::model::{ArcModel, CellModel, InputPowerModel, TableModel};
use super::model_file::ModelFile;
use crate::fit::NTERMS;
use crate::point::Coded;
use crate::table::Table;

/// A physical sanity bound, not an accuracy limit: a predicted table value
/// (delay, transition, internal energy, input-pin energy) whose magnitude
/// exceeds this many times the largest magnitude in its nominal table, a
/// pin capacitance beyond this many times its nominal value, or a state's
/// leakage more than this factor above or below its nominal value, is
/// refused. Within the
/// fitted ranges (dVth +-100 mV, L ratio 1.00..1.10, W ratio 0.90..1.10) a
/// delay moves by tens of percent and a leakage by about a decade per
/// 100 mV of Vth; a factor of 1000 is out of reach of any variant there and
/// only a broken model gives it.
pub const SANITY_FACTOR: f64 = 1000.0;

/// The table models of an arc with the Liberty table each one moves.
pub fn arc_tables(a: &ArcModel) -> [(&'static str, &TableModel); 6] {
    [
        ("cell_rise", &a.d_cell_rise),
        ("cell_fall", &a.d_cell_fall),
        ("rise_transition", &a.rise_transition),
        ("fall_transition", &a.fall_transition),
        ("rise_power", &a.rise_power),
        ("fall_power", &a.fall_power),
    ]
}

/// The table models of a holding vector's input-pin power with the Liberty
/// table each one moves.
pub fn input_power_tables(h: &InputPowerModel) -> [(&'static str, &TableModel); 2] {
    [("rise_power", &h.rise_power), ("fall_power", &h.fall_power)]
}

/// Every coefficient vector of a cell model with the entry it belongs to.
pub fn coefficient_sets(m: &CellModel) -> Vec<(String, &[f64])> {
    let mut v: Vec<(String, &[f64])> = Vec::new();
    for a in &m.arcs {
        for (name, t) in arc_tables(a) {
            for (i, row) in t.beta.iter().enumerate() {
                for (j, b) in row.iter().enumerate() {
                    v.push((format!("arc {} {name} at index ({i}, {j})", a.label()), b.as_slice()));
                }
            }
        }
    }
    for h in &m.input_power {
        for (name, t) in input_power_tables(h) {
            for (i, row) in t.beta.iter().enumerate() {
                for (j, b) in row.iter().enumerate() {
                    v.push((format!("pin {} {name} at index ({i}, {j})", h.label()), b.as_slice()));
                }
            }
        }
    }
    for (pin, r, f) in &m.pin_caps {
        v.push((format!("pin {pin} rise_capacitance"), r.as_slice()));
        v.push((format!("pin {pin} fall_capacitance"), f.as_slice()));
    }
    for lm in &m.leakage {
        for p in &lm.parts {
            v.push((format!("leakage when {} ({} part)", lm.when, p.part), p.beta.as_slice()));
        }
    }
    v
}

/// The whole file: a header whose provenance is present, a non-empty set
/// of cells equal to the header's list, and every cell's model whole.
pub fn check_model_file(f: &ModelFile) -> Result<(), String> {
    let h = &f.header;
    for (field, v) in [("irsmith", &h.irsmith), ("ngspice", &h.ngspice), ("training_set", &h.training_set), ("train_seed", &h.train_seed), ("lhs_seed", &h.lhs_seed), ("dvth_ends_seed", &h.dvth_ends_seed)] {
        if v.trim().is_empty() {
            return Err(format!("header field {field} is empty"));
        }
    }
    if h.results.is_empty() {
        return Err("header names no results file the model was fitted from".into());
    }
    for r in &h.results {
        if r.sha256.len() != 64 || !r.sha256.chars().all(|c| c.is_ascii_hexdigit()) {
            return Err(format!("header: results file {} has no SHA-256 ('{}')", r.file, r.sha256));
        }
    }
    if f.cells.is_empty() {
        return Err("the file holds no cell model".into());
    }
    for (k, c) in h.cells.iter().enumerate() {
        if h.cells[..k].contains(c) {
            return Err(format!("header lists cell {c} twice"));
        }
        if !f.cells.iter().any(|m| &m.cell == c) {
            return Err(format!("header lists cell {c} but the file has no model of it"));
        }
    }
    for (k, m) in f.cells.iter().enumerate() {
        if f.cells[..k].iter().any(|o| o.cell == m.cell) {
            return Err(format!("cell {} is modelled twice", m.cell));
        }
        if !h.cells.contains(&m.cell) {
            return Err(format!("cell {} has a model but the header's cell list ({}) does not name it", m.cell, h.cells.join(", ")));
        }
        check_cell_model(m)?;
    }
    Ok(())
}

fn check_grid(cell: &str, entry: &str, t: &Table) -> Result<(), String> {
    let (n1, n2) = (t.index_1.len(), t.index_2.len());
    if n1 == 0 || n2 == 0 {
        return Err(format!("cell {cell} {entry}: nominal table has an empty index ({n1} x {n2})"));
    }
    if t.values.len() != n1 {
        return Err(format!("cell {cell} {entry}: nominal table has {} rows, its index_1 has {n1} values", t.values.len()));
    }
    for (i, row) in t.values.iter().enumerate() {
        if row.len() != n2 {
            return Err(format!("cell {cell} {entry}: nominal table row {i} has {} values, its index_2 has {n2}", row.len()));
        }
    }
    for (k, v) in t.index_1.iter().chain(t.index_2.iter()).chain(t.values.iter().flatten()).enumerate() {
        if !v.is_finite() {
            return Err(format!("cell {cell} {entry}: nominal table holds a value that is not a number ({v}, item {k})"));
        }
    }
    Ok(())
}

/// A table model against the nominal table it moves: the nominal table on
/// its grid and all numbers (check_grid), and one coefficient vector per
/// nominal value, row by row. For arcs and input-pin power alike.
fn check_table_model(cell: &str, entry: &str, t: &TableModel, t0: &Table) -> Result<(), String> {
    check_grid(cell, entry, t0)?;
    let grid = format!("grid {} x {}", t0.index_1.len(), t0.index_2.len());
    if t.beta.len() != t0.values.len() {
        return Err(format!("cell {cell} {entry}: coefficient table has {} rows, the nominal table {} ({grid})", t.beta.len(), t0.values.len()));
    }
    for (i, (row, row0)) in t.beta.iter().zip(t0.values.iter()).enumerate() {
        if row.len() != row0.len() {
            return Err(format!("cell {cell} {entry}: coefficient table row {i} has {} entries, the nominal table {} ({grid})", row.len(), row0.len()));
        }
    }
    Ok(())
}

/// One cell: 28 finite coefficients per response, table models shaped as
/// their nominal tables and those as their grid, and every modelled arc,
/// pin and state present in the nominal run (and no nominal one unmodelled).
pub fn check_cell_model(m: &CellModel) -> Result<(), String> {
    let c = &m.cell;
    let n = &m.nominal;
    if n.cell != *c {
        return Err(format!("cell {c}: its nominal run is of cell {}", n.cell));
    }
    // The design it names, and the runs it was fitted on: that design's
    // points and the nominal run.
    let design = crate::doe::design(&m.design).map_err(|e| format!("cell {c}: {e}"))?;
    if m.n_points != design.len() + 1 {
        return Err(format!("cell {c}: fitted on {} runs, its design {} has {} points and the nominal run", m.n_points, m.design, design.len()));
    }
    for (entry, b) in coefficient_sets(m) {
        if b.len() != NTERMS {
            return Err(format!("cell {c} {entry}: {} coefficients, the Eq. (1) quadratic in 6 variables has {NTERMS}", b.len()));
        }
        if let Some((k, v)) = b.iter().enumerate().find(|(_, v)| !v.is_finite()) {
            return Err(format!("cell {c} {entry}: coefficient {k} is not a number ({v})"));
        }
    }
    if m.arcs.is_empty() {
        return Err(format!("cell {c}: no arc is modelled"));
    }
    for a in &m.arcs {
        let a0 = n.arc(&a.label()).ok_or_else(|| format!("cell {c} arc {}: modelled but absent from the nominal run", a.label()))?;
        for (name, t) in arc_tables(a) {
            check_table_model(c, &format!("arc {} {name}", a.label()), t, a0.table(name).expect("a Liberty table name"))?;
        }
    }
    for a0 in &n.arcs {
        if !m.arcs.iter().any(|a| a.label() == a0.label()) {
            return Err(format!("cell {c} arc {}: in the nominal run but not modelled", a0.label()));
        }
    }
    for h in &m.input_power {
        let h0 = n.input_power(&h.label()).ok_or_else(|| format!("cell {c} pin {}: input-pin power modelled but absent from the nominal run", h.label()))?;
        for (name, t) in input_power_tables(h) {
            check_table_model(c, &format!("pin {} {name}", h.label()), t, h0.table(name).expect("a Liberty table name"))?;
        }
    }
    for h0 in &n.input_power {
        if !m.input_power.iter().any(|h| h.label() == h0.label()) {
            return Err(format!("cell {c} pin {}: input-pin power in the nominal run but not modelled", h0.label()));
        }
    }
    for (pin, _, _) in &m.pin_caps {
        let p0 = n.pin_caps.iter().find(|p| &p.pin == pin).ok_or_else(|| format!("cell {c} pin {pin}: capacitance modelled but absent from the nominal run"))?;
        if !(p0.rise.is_finite() && p0.fall.is_finite() && p0.rise > 0.0 && p0.fall > 0.0) {
            return Err(format!("cell {c} pin {pin}: nominal capacitance is not a positive number (rise {:e} F, fall {:e} F)", p0.rise, p0.fall));
        }
    }
    for p0 in &n.pin_caps {
        if !m.pin_caps.iter().any(|(p, _, _)| *p == p0.pin) {
            return Err(format!("cell {c} pin {}: capacitance in the nominal run but not modelled", p0.pin));
        }
    }
    for lm in &m.leakage {
        let when = &lm.when;
        let l0 = n.leakage.iter().find(|l| &l.when == when).ok_or_else(|| format!("cell {c} leakage when {when}: modelled but absent from the nominal run"))?;
        if !(l0.current.is_finite() && l0.current > 0.0) {
            return Err(format!("cell {c} leakage when {when}: nominal current {:e} A is not a positive number", l0.current));
        }
        // Each part anchors ln(I_part / I_part0): its nominal must be a
        // positive number, and the parts must add up to the state's current.
        if lm.parts.is_empty() {
            return Err(format!("cell {c} leakage when {when}: no part modelled"));
        }
        for p in &lm.parts {
            if !(p.nominal.is_finite() && p.nominal > 0.0) {
                return Err(format!("cell {c} leakage when {when} ({} part): nominal {:e} A is not a positive number", p.part, p.nominal));
            }
        }
        let sum: f64 = lm.parts.iter().map(|p| p.nominal).sum();
        if (sum - l0.current).abs() > 1e-9 * l0.current {
            return Err(format!("cell {c} leakage when {when}: its parts add up to {sum:e} A, the nominal run has {:e} A", l0.current));
        }
    }
    for l0 in &n.leakage {
        if !m.leakage.iter().any(|lm| lm.when == l0.when) {
            return Err(format!("cell {c} leakage when {}: in the nominal run but not modelled", l0.when));
        }
    }
    Ok(())
}

/// The largest magnitude in a table (0 for an empty one).
pub fn largest_magnitude(t: &Table) -> f64 {
    t.values.iter().flatten().fold(0.0, |m: f64, v| m.max(v.abs()))
}

/// A predicted table against its nominal one: every value a number, a
/// transition (`transition`) positive, and none beyond SANITY_FACTOR times
/// the largest magnitude in the nominal table (a delay or an energy may be
/// negative, but not absurdly so). `at` names the table, `unit` is its unit.
fn check_predicted_table(at: &str, t: &Table, t0: &Table, unit: &str, transition: bool) -> Result<(), String> {
    let largest = largest_magnitude(t0);
    for (i, j, v) in t.iter_points() {
        let at = format!("{at} at index ({i}, {j})");
        if !v.is_finite() {
            return Err(format!("{at}: the model predicts a value that is not a number ({v})"));
        }
        if transition && v <= 0.0 {
            return Err(format!("{at}: the model predicts a transition of {v:e} {unit}, which is not positive"));
        }
        if v.abs() > SANITY_FACTOR * largest {
            return Err(format!("{at}: the model predicts {v:e} {unit}, beyond {SANITY_FACTOR} times the largest magnitude in its nominal table ({largest:e} {unit}); not a physical value"));
        }
    }
    Ok(())
}

/// What `m` predicts at `x`: every value a number; transitions, pin
/// capacitances and leakage positive (a delay may be negative at the
/// slowest slew, an internal or input-pin energy may be negative); and each
/// within SANITY_FACTOR of its nominal counterpart. Call after
/// check_cell_model.
pub fn check_prediction(m: &CellModel, x: &Coded) -> Result<(), String> {
    let c = &m.cell;
    let r = m.predict(x);
    let n = &m.nominal;
    for a in &r.arcs {
        let a0 = n.arc(&a.label()).ok_or_else(|| format!("cell {c} arc {}: absent from the nominal run", a.label()))?;
        for name in ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"] {
            let (t, t0) = (a.table(name).expect("a Liberty table name"), a0.table(name).expect("a Liberty table name"));
            let unit = if name.ends_with("power") { "J" } else { "s" };
            check_predicted_table(&format!("cell {c} arc {} {name}", a.label()), t, t0, unit, name.ends_with("transition"))?;
        }
    }
    for p in &r.input_power {
        let p0 = n.input_power(&p.label()).ok_or_else(|| format!("cell {c} pin {}: input-pin power absent from the nominal run", p.label()))?;
        for name in ["rise_power", "fall_power"] {
            let (t, t0) = (p.table(name).expect("a Liberty table name"), p0.table(name).expect("a Liberty table name"));
            check_predicted_table(&format!("cell {c} pin {} {name}", p.label()), t, t0, "J", false)?;
        }
    }
    for p in &r.pin_caps {
        let p0 = n.pin_caps.iter().find(|q| q.pin == p.pin).ok_or_else(|| format!("cell {c} pin {}: absent from the nominal run", p.pin))?;
        for (edge, v, v0) in [("rise_capacitance", p.rise, p0.rise), ("fall_capacitance", p.fall, p0.fall)] {
            let at = format!("cell {c} pin {} {edge}", p.pin);
            if !v.is_finite() {
                return Err(format!("{at}: the model predicts a value that is not a number ({v})"));
            }
            if v <= 0.0 {
                return Err(format!("{at}: the model predicts {v:e} F, which is not positive"));
            }
            if v > SANITY_FACTOR * v0 {
                return Err(format!("{at}: the model predicts {v:e} F, beyond {SANITY_FACTOR} times its nominal {v0:e} F; not a physical value"));
            }
        }
    }
    for l in &r.leakage {
        let l0 = n.leakage.iter().find(|q| q.when == l.when).ok_or_else(|| format!("cell {c} leakage when {}: absent from the nominal run", l.when))?;
        let at = format!("cell {c} leakage when {}", l.when);
        let v = l.current;
        if !v.is_finite() {
            return Err(format!("{at}: the model predicts a current that is not a number ({v})"));
        }
        if v <= 0.0 {
            return Err(format!("{at}: the model predicts {v:e} A, which is not positive"));
        }
        if v > SANITY_FACTOR * l0.current || v < l0.current / SANITY_FACTOR {
            return Err(format!("{at}: the model predicts {v:e} A, more than {SANITY_FACTOR} times away from its nominal {:e} A; not a physical value", l0.current));
        }
    }
    // A latch's constraints: numbers, within SANITY_FACTOR of the largest
    // magnitude of their nominal table (a setup or hold may be negative).
    if let Some(cm) = &m.constraints {
        let p = cm.predict(x).map_err(|e| format!("cell {c}: {e}"))?;
        let n0 = &cm.nominal;
        for (g, g0) in p.constraints.iter().zip(&n0.constraints) {
            check_predicted_table(&format!("cell {c} {} rise_constraint", g.timing_type), &g.rise_constraint, &g0.rise_constraint, "s", false)?;
            check_predicted_table(&format!("cell {c} {} fall_constraint", g.timing_type), &g.fall_constraint, &g0.fall_constraint, "s", false)?;
        }
        let (mp, mp0) = (&p.min_pulse_width, &n0.min_pulse_width);
        check_predicted_table(&format!("cell {c} min_pulse_width (data rising)"), &mp.data_rise, &mp0.data_rise, "s", false)?;
        check_predicted_table(&format!("cell {c} min_pulse_width (data falling)"), &mp.data_fall, &mp0.data_fall, "s", false)?;
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::predict::model_file::{parse_model_file, ModelHeader, ResultsDigest};
    use crate::sim::result::{ArcResult, CellResult, InputPower, Leakage, PinCap};

    /// A 2 x 3 table whose entries all differ.
    fn table(base: f64) -> Table {
        Table::new(vec![1e-11, 1e-9], vec![1e-15, 1e-14, 1e-13], vec![vec![base, 2.0 * base, 3.0 * base], vec![4.0 * base, 5.0 * base, 6.0 * base]])
    }

    fn zero_model(n1: usize, n2: usize) -> TableModel {
        TableModel { beta: vec![vec![vec![0.0; NTERMS]; n2]; n1] }
    }

    fn arc(pin: &str) -> ArcResult {
        ArcResult {
            pin: pin.into(),
            when: None,
            sense: "negative_unate".into(),
            cell_rise: table(1e-11),
            cell_fall: table(0.8e-11),
            rise_transition: table(2e-11),
            fall_transition: table(1.5e-11),
            rise_power: table(1e-15),
            fall_power: table(0.5e-15),
            rise_vpb_energy: None,
            fall_vpb_energy: None,
            out_after_input_rise: 0.0,
            out_after_input_fall: 1.8,
        }
    }

    /// A one-load column over three slews, as input-pin power is tabled.
    fn column(v: [f64; 3]) -> Table {
        Table::new(vec![1e-11, 1e-10, 1e-9], vec![1e-15], v.iter().map(|x| vec![*x]).collect())
    }

    /// The holding vectors of a two-input cell (`pin` when the other low),
    /// nominal rise_power -1, -2, 4 fJ (largest magnitude 4 fJ, at slew 2)
    /// and fall_power 2, 3, 5 fJ; with one input, none.
    fn holds(pins: &[&str]) -> (Vec<InputPower>, Vec<InputPowerModel>) {
        if pins.len() != 2 {
            return (vec![], vec![]);
        }
        let when = |k: usize| Some(format!("!{}", pins[1 - k]));
        let nominal = (0..2).map(|k| InputPower { pin: pins[k].into(), when: when(k), output_high: true, rise_power: column([-1e-15, -2e-15, 4e-15]), fall_power: column([2e-15, 3e-15, 5e-15]) }).collect();
        let models = (0..2).map(|k| InputPowerModel { pin: pins[k].into(), when: when(k), rise_power: zero_model(3, 1), fall_power: zero_model(3, 1) }).collect();
        (nominal, models)
    }

    fn total_part(when: &str, nominal: f64) -> crate::predict::model::LeakageModel {
        crate::predict::model::LeakageModel { when: when.into(), parts: vec![crate::predict::model::LeakagePart { part: "total".into(), nominal, beta: vec![0.0; NTERMS] }] }
    }

    /// A whole model of one cell: every coefficient zero, so it predicts
    /// the nominal run everywhere until a test sets one.
    fn cell_model(cell: &str, pins: &[&str]) -> CellModel {
        let (input_power, input_power_models) = holds(pins);
        let nominal = CellResult {
            cell: cell.into(),
            point: Coded::NOMINAL,
            vdd: 1.8,
            arcs: pins.iter().map(|p| arc(p)).collect(),
            input_power,
            pin_caps: pins.iter().map(|p| PinCap { pin: p.to_string(), rise: 2e-15, fall: 1.9e-15 }).collect(),
            leakage: vec![Leakage { when: "!A".into(), current: 1e-10, vpb: None, devices: vec![] }, Leakage { when: "A".into(), current: 3e-10, vpb: None, devices: vec![] }],
        };
        let arcs = pins
            .iter()
            .map(|p| ArcModel {
                pin: p.to_string(),
                when: None,
                d_cell_rise: zero_model(2, 3),
                d_cell_fall: zero_model(2, 3),
                rise_transition: zero_model(2, 3),
                fall_transition: zero_model(2, 3),
                rise_power: zero_model(2, 3),
                fall_power: zero_model(2, 3),
            })
            .collect();
        CellModel {
            cell: cell.into(),
            nominal,
            arcs,
            input_power: input_power_models,
            pin_caps: pins.iter().map(|p| (p.to_string(), vec![0.0; NTERMS], vec![0.0; NTERMS])).collect(),
            leakage: vec![total_part("!A", 1e-10), total_part("A", 3e-10)],
            adj_r2: vec![],
            n_points: 146,
            design: crate::doe::DEFAULT_DESIGN.into(),
            constraints: None,
        }
    }

    fn file(cells: Vec<CellModel>) -> ModelFile {
        ModelFile {
            header: ModelHeader {
                irsmith: "0.1.0".into(),
                ngspice: "ngspice-45 : Circuit level simulation program".into(),
                training_set: "train".into(),
                training_points: 69,
                train_seed: "0x1b5e7a11d0e00001".into(),
                lhs_seed: "0x1a750c0be5eed003".into(),
                dvth_ends_seed: "0x0e4d5eed00000005".into(),
                cells: cells.iter().map(|m| m.cell.clone()).collect(),
                sample: crate::scope::Scope::All,
                results: vec![ResultsDigest { file: "results/train.json".into(), sha256: "ab".repeat(32) }],
            },
            cells,
        }
    }

    fn good() -> ModelFile {
        file(vec![cell_model("inv_4", &["A"]), cell_model("nand2_1", &["A", "B"])])
    }

    /// A point away from nominal in every variable.
    const X: Coded = Coded([1.0, 0.5, 0.0, 1.0, -1.0, 0.5]);

    fn expect_err(r: Result<(), String>, words: &[&str]) {
        let e = r.expect_err("the check must fail");
        for w in words {
            assert!(e.contains(w), "'{w}' not in: {e}");
        }
    }

    #[test]
    fn a_whole_model_passes_and_reads_back() {
        let f = good();
        check_model_file(&f).unwrap();
        for m in &f.cells {
            check_prediction(m, &X).unwrap();
            check_prediction(m, &Coded::NOMINAL).unwrap();
        }
        let back = parse_model_file(&serde_json::to_string(&f).unwrap(), "model.json").unwrap();
        assert_eq!(back.header, f.header);
    }

    /// A model written before a device's supply flag existed is refused
    /// with the advice to fit again, not read as a model without supply
    /// devices.
    #[test]
    fn a_model_without_the_supply_flag_is_refused_with_advice() {
        let mut f = good();
        let dev = |supply: bool| crate::sim::result::DeviceCurrents { device: "x0".into(), id: 1e-10, ibd: 0.0, ibs: 0.0, igidl: 0.0, igisl: 0.0, isub: 0.0, supply };
        f.cells[0].nominal.leakage[0].devices = vec![dev(true)];
        f.cells[1].nominal.leakage[0].devices = vec![dev(false)];
        let text = serde_json::to_string(&f).unwrap();
        assert!(parse_model_file(&text, "model.json").is_ok(), "with the flag it reads");
        assert!(text.contains(",\"supply\":true") && text.contains(",\"supply\":false"), "the model holds devices with the flag");
        let old = text.replace(",\"supply\":true", "").replace(",\"supply\":false", "");
        let e = parse_model_file(&old, "model.json").map(|_| ()).unwrap_err();
        assert!(e.contains("not a model file") && e.contains("missing field `supply`") && e.contains("run `irsmith fit` again"), "{e}");
    }

    #[test]
    fn a_coefficient_table_row_short_is_an_error_not_a_panic() {
        let mut f = good();
        f.cells[1].arcs[1].rise_transition.beta[1].pop();
        expect_err(check_model_file(&f), &["cell nand2_1", "arc B rise_transition", "row 1 has 2 entries", "nominal table 3"]);
        // Through the file's text, as `predict` reads it.
        let e = parse_model_file(&serde_json::to_string(&f).unwrap(), "model.json").unwrap_err();
        assert!(e.contains("model.json") && e.contains("row 1"), "{e}");
        // A row missing entirely.
        let mut f = good();
        f.cells[0].arcs[0].d_cell_fall.beta.pop();
        expect_err(check_model_file(&f), &["cell inv_4", "arc A cell_fall", "1 rows"]);
    }

    #[test]
    fn a_nominal_table_off_its_grid_is_an_error() {
        let mut f = good();
        f.cells[0].nominal.arcs[0].fall_power.values[1].pop();
        expect_err(check_model_file(&f), &["cell inv_4", "arc A fall_power", "nominal table row 1 has 2 values, its index_2 has 3"]);
        let mut f = good();
        f.cells[0].nominal.arcs[0].cell_rise.index_1.push(2e-9);
        expect_err(check_model_file(&f), &["cell inv_4", "arc A cell_rise", "2 rows, its index_1 has 3"]);
    }

    #[test]
    fn twenty_coefficients_is_an_error_in_every_kind_of_entry() {
        let mut f = good();
        f.cells[0].arcs[0].d_cell_rise.beta[0][2].truncate(20);
        expect_err(check_model_file(&f), &["cell inv_4", "arc A cell_rise at index (0, 2)", "20 coefficients", "28"]);
        let mut f = good();
        f.cells[1].pin_caps[1].2.truncate(20);
        expect_err(check_model_file(&f), &["cell nand2_1", "pin B fall_capacitance", "20 coefficients"]);
        let mut f = good();
        f.cells[1].leakage[1].parts[0].beta.truncate(20);
        expect_err(check_model_file(&f), &["cell nand2_1", "leakage when A", "20 coefficients"]);
        let mut f = good();
        f.cells[1].leakage[0].parts[0].beta.push(0.0);
        expect_err(check_model_file(&f), &["leakage when !A", "29 coefficients"]);
    }

    #[test]
    fn an_empty_list_or_object_or_no_cells_is_an_error() {
        let e = parse_model_file("[]", "model.json").unwrap_err();
        assert!(e.contains("without a header") && e.contains("irsmith fit"), "{e}");
        let e = parse_model_file("{}", "model.json").unwrap_err();
        assert!(e.contains("not a model file") && e.contains("header"), "{e}");
        let e = parse_model_file("", "model.json").unwrap_err();
        assert!(e.contains("not a model file"), "{e}");
        let mut f = good();
        f.cells.clear();
        f.header.cells.clear();
        let e = parse_model_file(&serde_json::to_string(&f).unwrap(), "model.json").unwrap_err();
        assert!(e.contains("no cell model"), "{e}");
    }

    #[test]
    fn a_header_whose_cells_differ_from_the_models_is_an_error() {
        let mut f = good();
        f.header.cells.push("nand3_1".into());
        expect_err(check_model_file(&f), &["header lists cell nand3_1", "no model"]);
        let mut f = good();
        f.header.cells.retain(|c| c != "inv_4");
        expect_err(check_model_file(&f), &["cell inv_4 has a model", "does not name it"]);
        let mut f = good();
        f.cells.push(cell_model("inv_4", &["A"]));
        expect_err(check_model_file(&f), &["cell inv_4 is modelled twice"]);
        let mut f = good();
        f.header.cells.push("inv_4".into());
        expect_err(check_model_file(&f), &["header lists cell inv_4 twice"]);
    }

    #[test]
    fn a_header_without_its_provenance_is_an_error() {
        let mut f = good();
        f.header.ngspice.clear();
        expect_err(check_model_file(&f), &["ngspice"]);
        let mut f = good();
        f.header.results.clear();
        expect_err(check_model_file(&f), &["no results file"]);
        let mut f = good();
        f.header.results[0].sha256 = "abc".into();
        expect_err(check_model_file(&f), &["results/train.json", "SHA-256"]);
    }

    #[test]
    fn a_nan_coefficient_is_an_error() {
        let mut f = good();
        f.cells[1].arcs[0].fall_power.beta[1][1][5] = f64::NAN;
        expect_err(check_model_file(&f), &["cell nand2_1", "arc A fall_power at index (1, 1)", "coefficient 5 is not a number"]);
        // JSON has no NaN: serde_json writes it as null, which does not read.
        let text = serde_json::to_string(&f).unwrap();
        assert!(text.contains("null"));
        let e = parse_model_file(&text, "model.json").unwrap_err();
        assert!(e.contains("not a model file"), "{e}");
        let mut f = good();
        f.cells[0].pin_caps[0].1[3] = f64::INFINITY;
        expect_err(check_model_file(&f), &["pin A rise_capacitance", "coefficient 3 is not a number"]);
    }

    #[test]
    fn one_coefficient_at_1e6_is_caught_at_a_variant_point() {
        // The trial: a linear coefficient of 1e6 on x1 moved cell_rise by
        // 5e5 s at x1 = 0.5 (5e14 ns written with exit 0).
        let mut f = good();
        f.cells[0].arcs[0].d_cell_rise.beta[0][0][crate::fit::linear_index(0)] = 1e6;
        check_model_file(&f).unwrap();
        let x = Coded([0.5, 0.0, -1.0, -1.0, 0.0, 0.0]);
        expect_err(check_prediction(&f.cells[0], &x), &["cell inv_4 arc A cell_rise at index (0, 0)", "5e5 s", "1000 times"]);
        // At the nominal point the change is zero: the characterised run.
        check_prediction(&f.cells[0], &Coded::NOMINAL).unwrap();
    }

    /// A model whose x1 coefficient at (i, j) of `name` moves the value by
    /// `delta` at x1 = 1.
    fn moved(name: &str, i: usize, j: usize, delta: f64) -> CellModel {
        let mut m = cell_model("inv_4", &["A"]);
        let a = &mut m.arcs[0];
        let t = match name {
            "cell_rise" => &mut a.d_cell_rise,
            "fall_transition" => &mut a.fall_transition,
            "rise_power" => &mut a.rise_power,
            _ => unreachable!(),
        };
        t.beta[i][j][crate::fit::linear_index(0)] = delta;
        m
    }

    const X1: Coded = Coded([1.0, 0.0, -1.0, -1.0, 0.0, 0.0]);

    #[test]
    fn the_sanity_bound_just_inside_and_just_past_on_each_side() {
        for (name, base) in [("cell_rise", 1e-11), ("fall_transition", 1.5e-11), ("rise_power", 1e-15)] {
            // The table is base * [[1, 2, 3], [4, 5, 6]]: largest 6 * base,
            // at (1, 2); move (0, 0), whose nominal value is base.
            let bound = SANITY_FACTOR * 6.0 * base;
            let inside = |s: f64| s * 0.9999 * bound - base;
            let past = |s: f64| s * 1.0001 * bound - base;
            check_prediction(&moved(name, 0, 0, inside(1.0)), &X1).unwrap_or_else(|e| panic!("{name}: {e}"));
            expect_err(check_prediction(&moved(name, 0, 0, past(1.0)), &X1), &[name, "at index (0, 0)", "1000 times"]);
            if name == "fall_transition" {
                // Below: a transition is refused as not positive first.
                expect_err(check_prediction(&moved(name, 0, 0, -past(1.0) - 2.0 * base), &X1), &[name, "not positive"]);
            } else {
                // A delay or energy may be negative, but not absurdly so.
                let neg_inside = -0.9999 * bound - base;
                let neg_past = -1.0001 * bound - base;
                check_prediction(&moved(name, 0, 0, neg_inside), &X1).unwrap_or_else(|e| panic!("{name}: {e}"));
                expect_err(check_prediction(&moved(name, 0, 0, neg_past), &X1), &[name, "1000 times"]);
            }
        }
    }

    #[test]
    fn the_bound_is_the_largest_magnitude_of_the_table_in_either_order() {
        // Nominal values 1 and 5 (in both places): a prediction of 3000 is
        // within 1000 times the largest (5) and beyond 1000 times the least.
        for (a, b) in [(1e-12, 5e-12), (5e-12, 1e-12)] {
            let mut m = cell_model("inv_4", &["A"]);
            m.nominal.arcs[0].cell_rise = Table::new(vec![1e-11], vec![1e-15, 1e-14], vec![vec![a, b]]);
            m.arcs[0].d_cell_rise = zero_model(1, 2);
            let k = if a < b { 0 } else { 1 };
            m.arcs[0].d_cell_rise.beta[0][k][crate::fit::linear_index(0)] = 3000e-12 - 1e-12;
            check_cell_model(&m).unwrap();
            check_prediction(&m, &X1).unwrap_or_else(|e| panic!("({a}, {b}): {e}"));
            m.arcs[0].d_cell_rise.beta[0][k][crate::fit::linear_index(0)] = 5001e-12 - 1e-12;
            expect_err(check_prediction(&m, &X1), &["cell_rise", "1000 times"]);
        }
        // Magnitude, not signed value: a delay table of -2 and 1.
        for (a, b) in [(-2e-12, 1e-12), (1e-12, -2e-12)] {
            assert_eq!(largest_magnitude(&Table::new(vec![1e-11], vec![1e-15, 1e-14], vec![vec![a, b]])), 2e-12);
        }
        assert_eq!(largest_magnitude(&table(1.0)), 6.0);
    }

    #[test]
    fn a_negative_delay_within_the_bound_is_accepted() {
        let m = moved("cell_rise", 1, 0, -5e-11);
        check_prediction(&m, &X1).unwrap();
        assert!(m.predict(&X1).arcs[0].cell_rise.values[1][0] < 0.0);
    }

    #[test]
    fn a_transition_or_capacitance_that_is_not_positive_is_an_error() {
        // Just above zero passes, zero fails.
        let m = moved("fall_transition", 1, 2, -6.0 * 1.5e-11 + 1e-15);
        check_prediction(&m, &X1).unwrap();
        let m = moved("fall_transition", 1, 2, -6.0 * 1.5e-11);
        expect_err(check_prediction(&m, &X1), &["cell inv_4 arc A fall_transition at index (1, 2)", "not positive"]);
        let mut m = cell_model("nand2_1", &["A", "B"]);
        m.pin_caps[1].1[crate::fit::linear_index(0)] = -2e-15;
        expect_err(check_prediction(&m, &X1), &["cell nand2_1 pin B rise_capacitance", "not positive"]);
        m.pin_caps[1].1[crate::fit::linear_index(0)] = -2e-15 + 1e-18;
        check_prediction(&m, &X1).unwrap();
        m.pin_caps[1].1[crate::fit::linear_index(0)] = 1.0001 * SANITY_FACTOR * 2e-15 - 2e-15;
        expect_err(check_prediction(&m, &X1), &["pin B rise_capacitance", "1000 times"]);
        m.pin_caps[1].1[crate::fit::linear_index(0)] = 0.9999 * SANITY_FACTOR * 2e-15 - 2e-15;
        check_prediction(&m, &X1).unwrap();
    }

    #[test]
    fn leakage_within_its_factor_on_each_side() {
        let l = crate::fit::linear_index(0);
        let mut m = cell_model("inv_4", &["A"]);
        for (ln_ratio, ok) in [(SANITY_FACTOR.ln() - 1e-4, true), (SANITY_FACTOR.ln() + 1e-4, false), (-SANITY_FACTOR.ln() + 1e-4, true), (-SANITY_FACTOR.ln() - 1e-4, false)] {
            m.leakage[1].parts[0].beta[l] = ln_ratio;
            let r = check_prediction(&m, &X1);
            assert_eq!(r.is_ok(), ok, "ln ratio {ln_ratio}: {r:?}");
            if !ok {
                expect_err(r, &["cell inv_4 leakage when A", "1000 times"]);
            }
        }
        // Underflow to zero is not positive; overflow is not a number.
        m.leakage[1].parts[0].beta[l] = -800.0;
        expect_err(check_prediction(&m, &X1), &["leakage when A", "not positive"]);
        m.leakage[1].parts[0].beta[l] = 800.0;
        expect_err(check_prediction(&m, &X1), &["leakage when A", "not a number"]);
        // A nominal leakage that is not positive cannot anchor ln(I/I0).
        let mut f = good();
        f.cells[0].nominal.leakage[0].current = 0.0;
        expect_err(check_model_file(&f), &["cell inv_4 leakage when !A", "not a positive number"]);
    }

    #[test]
    fn a_value_that_overflows_is_not_a_number() {
        let mut m = cell_model("inv_4", &["A"]);
        m.arcs[0].rise_power.beta[0][1][crate::fit::linear_index(0)] = 1e308;
        m.arcs[0].rise_power.beta[0][1][crate::fit::linear_index(1)] = 1e308;
        check_cell_model(&m).unwrap();
        expect_err(check_prediction(&m, &Coded([1.0, 1.0, -1.0, -1.0, 0.0, 0.0])), &["cell inv_4 arc A rise_power at index (0, 1)", "not a number"]);
    }

    #[test]
    fn an_arc_pin_or_state_missing_on_either_side_is_an_error() {
        let mut f = good();
        f.cells[1].nominal.arcs.pop();
        expect_err(check_model_file(&f), &["cell nand2_1 arc B", "absent from the nominal run"]);
        let mut f = good();
        f.cells[1].arcs.pop();
        expect_err(check_model_file(&f), &["cell nand2_1 arc B", "not modelled"]);
        let mut f = good();
        f.cells[0].nominal.pin_caps.clear();
        expect_err(check_model_file(&f), &["cell inv_4 pin A", "absent from the nominal run"]);
        let mut f = good();
        f.cells[0].pin_caps.clear();
        expect_err(check_model_file(&f), &["cell inv_4 pin A", "not modelled"]);
        let mut f = good();
        f.cells[0].nominal.leakage.remove(0);
        expect_err(check_model_file(&f), &["cell inv_4 leakage when !A", "absent from the nominal run"]);
        let mut f = good();
        f.cells[0].leakage.remove(1);
        expect_err(check_model_file(&f), &["cell inv_4 leakage when A", "not modelled"]);
        let mut f = good();
        f.cells[0].nominal.cell = "nand2_1".into();
        expect_err(check_model_file(&f), &["cell inv_4", "nominal run is of cell nand2_1"]);
    }

    /// The nominal input-pin power tables are checked as the arcs' are: a
    /// value or an index that is not a number, in one table among the
    /// four, is an error naming it; a coefficient table not shaped as its
    /// nominal table is too.
    #[test]
    fn a_nominal_input_power_table_that_is_not_a_number_or_off_its_shape_fails() {
        let f = good();
        assert_eq!(f.cells[1].input_power.len(), 2);
        check_model_file(&f).unwrap();
        for bad in [f64::NAN, f64::INFINITY] {
            let mut f = good();
            f.cells[1].nominal.input_power[1].fall_power.values[2][0] = bad;
            expect_err(check_model_file(&f), &["cell nand2_1", "pin B when !A fall_power", "nominal table holds a value that is not a number"]);
        }
        let mut f = good();
        f.cells[1].nominal.input_power[0].rise_power.index_1[1] = f64::NAN;
        expect_err(check_model_file(&f), &["pin A when !B rise_power", "not a number"]);
        let mut f = good();
        f.cells[1].input_power[0].rise_power.beta.pop();
        expect_err(check_model_file(&f), &["cell nand2_1", "pin A when !B rise_power", "coefficient table has 2 rows, the nominal table 3 (grid 3 x 1)"]);
        let mut f = good();
        f.cells[1].input_power[1].fall_power.beta[1].clear();
        expect_err(check_model_file(&f), &["pin B when !A fall_power", "row 1 has 0 entries, the nominal table 1"]);
        let mut f = good();
        f.cells[1].nominal.input_power[1].rise_power.values[0].push(1e-15);
        expect_err(check_model_file(&f), &["pin B when !A rise_power", "nominal table row 0 has 2 values, its index_2 has 1"]);
    }

    /// A runaway input-pin power coefficient (1e6 on x1) is caught at a
    /// variant point, as an arc's is; at the nominal point it moves nothing.
    #[test]
    fn a_runaway_input_power_coefficient_is_caught() {
        let mut m = cell_model("nand2_1", &["A", "B"]);
        m.input_power[0].rise_power.beta[0][0][crate::fit::linear_index(0)] = 1e6;
        check_cell_model(&m).unwrap();
        expect_err(check_prediction(&m, &X1), &["cell nand2_1 pin A when !B rise_power at index (0, 0)", "1e6 J", "1000 times"]);
        check_prediction(&m, &Coded::NOMINAL).unwrap();
        // Overflow is not a number.
        m.input_power[0].rise_power.beta[0][0][crate::fit::linear_index(0)] = 1e308;
        m.input_power[0].rise_power.beta[0][0][crate::fit::linear_index(1)] = 1e308;
        expect_err(check_prediction(&m, &Coded([1.0, 1.0, -1.0, -1.0, 0.0, 0.0])), &["pin A when !B rise_power at index (0, 0)", "not a number"]);
    }

    /// The input-pin energy bound just inside and just past SANITY_FACTOR
    /// times the largest magnitude of its nominal table (4 fJ; the point
    /// moved holds -1 fJ), above and below zero; one table past it among
    /// the four is named alone.
    #[test]
    fn the_input_power_bound_just_inside_and_just_past_on_each_side() {
        let bound = SANITY_FACTOR * 4e-15;
        let at = |k: usize, name: &str, i: usize, delta: f64| {
            let mut m = cell_model("nand2_1", &["A", "B"]);
            let t = if name == "rise_power" { &mut m.input_power[k].rise_power } else { &mut m.input_power[k].fall_power };
            t.beta[i][0][crate::fit::linear_index(0)] = delta;
            check_prediction(&m, &X1)
        };
        for s in [1.0, -1.0] {
            at(0, "rise_power", 0, s * 0.9999 * bound + 1e-15).unwrap_or_else(|e| panic!("{s}: {e}"));
            expect_err(at(0, "rise_power", 0, s * 1.0001 * bound + 1e-15), &["cell nand2_1 pin A when !B rise_power at index (0, 0)", "1000 times the largest magnitude in its nominal table (4e-15 J)"]);
        }
        // fall_power of B when !A is 2, 3, 5 fJ: largest 5 fJ, slew 1 holds 3 fJ.
        let e = at(1, "fall_power", 1, 1.0001 * SANITY_FACTOR * 5e-15 - 3e-15).unwrap_err();
        assert!(e.starts_with("cell nand2_1 pin B when !A fall_power at index (1, 0): "), "{e}");
        at(1, "fall_power", 1, 0.9999 * SANITY_FACTOR * 5e-15 - 3e-15).unwrap();
    }

    #[test]
    fn input_power_missing_on_either_side_is_an_error() {
        let mut f = good();
        f.cells[1].nominal.input_power.remove(1);
        expect_err(check_model_file(&f), &["cell nand2_1 pin B when !A", "input-pin power modelled but absent from the nominal run"]);
        let mut f = good();
        f.cells[1].input_power.remove(0);
        expect_err(check_model_file(&f), &["cell nand2_1 pin A when !B", "in the nominal run but not modelled"]);
    }
}
