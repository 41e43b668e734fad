//! Measured responses of one cell at one design point, in SI units, built
//! from a cell deck's records. Each response is checked against the cell's
//! declared function before it is trusted.
use super::records::Records;
use crate::cells::{CellDef, Sense};
use crate::deck::{Conditions, Grid};
use crate::point::Coded;
use crate::table::Table;
use serde::{Deserialize, Serialize};

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ArcResult {
    /// The input pin (Liberty related_pin).
    pub pin: String,
    /// The side inputs' vector as a Liberty `when` ("A1&!A2"); None for a
    /// cell with one input.
    pub when: Option<String>,
    /// "negative_unate" or "positive_unate": the output's edge after the
    /// input rises is a fall or a rise.
    pub sense: String,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    /// Internal energy per output-rising transition (J).
    pub rise_power: Table,
    /// Internal energy per output-falling transition (J).
    pub fall_power: Table,
    /// The part of each edge's supply energy drawn through VPB (the n-well
    /// tie) rather than VPWR, VDD times its charge (J): rise_power and
    /// fall_power count both rails, the kit's related_pg_pin names VPWR.
    /// Measured runs only (None in a prediction).
    pub rise_vpb_energy: Option<Table>,
    pub fall_vpb_energy: Option<Table>,
    /// Settled output voltage after the input rose, and after it fell, at
    /// grid point (0,0): the simulated sense of the arc.
    pub out_after_input_rise: f64,
    pub out_after_input_fall: f64,
}

/// Input-pin power of one holding vector: the energy drawn from the supply
/// (VPWR and VPB) while `pin` rises, and while it falls, with the other
/// inputs at `when` so that the output holds. A one-axis table over the
/// input transition (index_2 holds the one load it was run at).
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct InputPower {
    pub pin: String,
    pub when: Option<String>,
    /// The output level held.
    pub output_high: bool,
    /// Energy per input-rising edge (J).
    pub rise_power: Table,
    /// Energy per input-falling edge (J).
    pub fall_power: Table,
}

impl InputPower {
    pub fn label(&self) -> String {
        crate::cells::label_with_when(&self.pin, &self.when)
    }
    pub fn table(&self, name: &str) -> Option<&Table> {
        match name {
            "rise_power" => Some(&self.rise_power),
            "fall_power" => Some(&self.fall_power),
            _ => None,
        }
    }
}


#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinCap {
    pub pin: String,
    /// Charge drawn while the pin rises, over VDD (F).
    pub rise: f64,
    /// Charge returned while the pin falls, over VDD (F).
    pub fall: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Leakage {
    pub when: String,
    /// Current drawn from VPWR and VPB together (A).
    pub current: f64,
    /// The part of it drawn through VPB (A); None in a prediction.
    pub vpb: Option<f64>,
    /// The operating point's current parts of each device in this state
    /// (BSIM4 signs, A), in device-name order.
    pub devices: Vec<DeviceCurrents>,
}

/// One device's operating-point currents in one leakage state.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct DeviceCurrents {
    pub device: String,
    /// Drain current (channel).
    pub id: f64,
    /// Bulk-drain and bulk-source junction currents.
    pub ibd: f64,
    pub ibs: f64,
    /// Gate-induced drain and source leakage.
    pub igidl: f64,
    pub igisl: f64,
    /// Impact-ionisation substrate current.
    pub isub: f64,
    /// The device's drain or source is the VPWR rail: its channel current
    /// is drawn from the supply (the fit splits the state's channel part by
    /// these devices, predict::model::leakage_parts). Required in a results
    /// file: a file written before the field existed must be refused, not
    /// read as "no supply device", which would drop the split for the cells
    /// `characterise --cells` keeps from it.
    pub supply: bool,
}

impl Leakage {
    /// The junction part: |ibd| + |ibs| summed over the devices.
    pub fn junction(&self) -> f64 {
        self.devices.iter().map(|d| d.ibd.abs() + d.ibs.abs()).sum()
    }
    /// The GIDL part: |igidl| + |igisl| summed over the devices.
    pub fn gidl(&self) -> f64 {
        self.devices.iter().map(|d| d.igidl.abs() + d.igisl.abs()).sum()
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct CellResult {
    pub cell: String,
    pub point: Coded,
    pub vdd: f64,
    pub arcs: Vec<ArcResult>,
    /// Input-pin power of every holding vector.
    pub input_power: Vec<InputPower>,
    pub pin_caps: Vec<PinCap>,
    pub leakage: Vec<Leakage>,
}

/// The grid point whose input charge gives the pin capacitance: the fourth
/// slew (mid-table) at the smallest load, where the output swing is quick
/// and complete within the edge window.
pub const PINCAP_SLEW_INDEX: usize = 3;
pub const PINCAP_LOAD_INDEX: usize = 0;

impl ArcResult {
    /// "B1" or "B1 when A1&!A2": the arc's name in verdicts and reports.
    pub fn label(&self) -> String {
        crate::cells::label_with_when(&self.pin, &self.when)
    }

    /// A table by its Liberty name (cell_rise ... fall_power).
    pub fn table(&self, name: &str) -> Option<&Table> {
        Some(match name {
            "cell_rise" => &self.cell_rise,
            "cell_fall" => &self.cell_fall,
            "rise_transition" => &self.rise_transition,
            "fall_transition" => &self.fall_transition,
            "rise_power" => &self.rise_power,
            "fall_power" => &self.fall_power,
            _ => return None,
        })
    }
}

impl CellResult {
    /// The arc of this label ("B1 when A1&!A2").
    pub fn arc(&self, label: &str) -> Option<&ArcResult> {
        self.arcs.iter().find(|a| a.label() == label)
    }

    /// The input-pin power of this label.
    pub fn input_power(&self, label: &str) -> Option<&InputPower> {
        self.input_power.iter().find(|p| p.label() == label)
    }

    /// Cell leakage power (W): the mean over the states, each state equally
    /// likely, as the kit's cell_leakage_power is.
    pub fn cell_leakage_power(&self) -> f64 {
        self.vdd * self.leakage.iter().map(|l| l.current).sum::<f64>() / self.leakage.len() as f64
    }
}

/// Build a CellResult from a deck's records. `split` is the Liberty header's
/// switching_power_split_model: true gives each transition half of C*V^2.
pub fn from_records(cell: &CellDef, netlist: &crate::deck::Netlist, point: &Coded, cond: &Conditions, grid: &Grid, split: bool, r: &Records) -> Result<CellResult, String> {
    let vdd = cond.vdd;
    let get = |name: &str| -> Result<f64, String> { r.get(name).copied().ok_or_else(|| format!("cell {}: record {name} missing", cell.name)) };
    let mut arcs = Vec::new();
    let mut pin_caps: Vec<PinCap> = Vec::new();
    let n1 = grid.slews.len();
    let n2 = grid.loads.len();
    for spec in cell.arcs() {
        let id = spec.id();
        let label = spec.label();
        let pin = spec.pin;
        let t = |q: &str, f: &dyn Fn(f64, usize, usize) -> Result<f64, String>| -> Result<Table, String> {
            let mut values = vec![vec![0.0; n2]; n1];
            for i in 0..n1 {
                for j in 0..n2 {
                    let v = get(&format!("{id}.{i}.{j}.{q}"))?;
                    values[i][j] = f(v, i, j)?;
                }
            }
            Ok(Table::new(grid.slews.clone(), grid.loads.clone(), values))
        };
        // The settled output at every grid point must be the function's
        // level: low at the end of the output-fall window and high at the end
        // of the output-rise window. Which window follows the input's rise
        // is the arc's sense, which cell.arcs() took from the function.
        let falls_after_rise = spec.sense == Sense::Negative;
        for i in 0..n1 {
            for j in 0..n2 {
                let lo = get(&format!("{id}.{i}.{j}.v_end_fall"))?;
                let hi = get(&format!("{id}.{i}.{j}.v_end_rise"))?;
                if lo > 0.01 * vdd || hi < 0.99 * vdd {
                    return Err(format!(
                        "cell {} arc {label} grid point ({i},{j}): the output did not settle to its function's level (function: {} after the input rises, {} after it falls; simulated {:.4} V and {:.4} V)",
                        cell.name,
                        u8::from(!falls_after_rise),
                        u8::from(falls_after_rise),
                        if falls_after_rise { lo } else { hi },
                        if falls_after_rise { hi } else { lo },
                    ));
                }
            }
        }
        let id_f = |v: f64, _: usize, _: usize| -> Result<f64, String> { Ok(v) };
        let derate = cond.slew_derate;
        let tr = |v: f64, i: usize, j: usize| -> Result<f64, String> {
            if v <= 0.0 {
                return Err(format!("cell {} arc {label} grid point ({i},{j}): transition {v:e} s is not positive", cell.name));
            }
            Ok(v / derate)
        };
        let cv2 = |j: usize| grid.loads[j] * vdd * vdd;
        let share = if split { 0.5 } else { 1.0 };
        // i(vvpwr) is negative while the supply delivers charge.
        // The supply charge of an edge counts VPWR and VPB together.
        let both = |q: &str, i: usize, j: usize| -> Result<f64, String> { Ok(get(&format!("{id}.{i}.{j}.{q}"))? + get(&format!("{id}.{i}.{j}.{q}_vpb"))?) };
        let e_rise = |_: f64, i: usize, j: usize| -> Result<f64, String> { Ok(-both("q_rise", i, j)? * vdd - share * cv2(j)) };
        let e_fall = |_: f64, i: usize, j: usize| -> Result<f64, String> { Ok(-both("q_fall", i, j)? * vdd - if split { 0.5 * cv2(j) } else { 0.0 }) };
        let e_vpb = |q: f64, _: usize, _: usize| -> Result<f64, String> { Ok(-q * vdd) };
        // The (0,0) records: the output's level at the end of its fall
        // window and at the end of its rise window.
        let (v_end_fall, v_end_rise) = (get(&format!("{id}.0.0.v_end_fall"))?, get(&format!("{id}.0.0.v_end_rise"))?);
        let arc = ArcResult {
            pin: pin.to_string(),
            when: spec.when(),
            sense: spec.sense.liberty().to_string(),
            cell_rise: t("cell_rise", &id_f)?,
            cell_fall: t("cell_fall", &id_f)?,
            rise_transition: t("rise_transition", &tr)?,
            fall_transition: t("fall_transition", &tr)?,
            rise_power: t("q_rise", &e_rise)?,
            fall_power: t("q_fall", &e_fall)?,
            rise_vpb_energy: Some(t("q_rise_vpb", &e_vpb)?),
            fall_vpb_energy: Some(t("q_fall_vpb", &e_vpb)?),
            // A latch's rising_edge arc: the output after the enable rose
            // with the data high, and after the enable fell (read before the
            // next rise: held high).
            out_after_input_rise: if falls_after_rise { v_end_fall } else { v_end_rise },
            out_after_input_fall: match spec.sense {
                Sense::NonUnate => v_end_rise,
                _ if falls_after_rise => v_end_rise,
                _ => v_end_fall,
            },
        };
        // A pin's capacitance comes from its first sensitising arc (in the
        // cell's arc order), as one figure per pin as Liberty has it.
        if !pin_caps.iter().any(|c| c.pin == pin) {
            let qr = get(&format!("{id}.{PINCAP_SLEW_INDEX}.{PINCAP_LOAD_INDEX}.qin_rise"))?;
            let qf = get(&format!("{id}.{PINCAP_SLEW_INDEX}.{PINCAP_LOAD_INDEX}.qin_fall"))?;
            let (rise, fall) = (-qr / vdd, qf / vdd);
            if rise <= 0.0 || fall <= 0.0 {
                return Err(format!("cell {} pin {pin}: input charge gives a non-positive capacitance (rise {rise:e} F, fall {fall:e} F)", cell.name));
            }
            pin_caps.push(PinCap { pin: pin.to_string(), rise, fall });
        }
        arcs.push(arc);
    }
    let input_power = input_power_from_records(cell, cond, grid, &get)?;
    let mut leakage = Vec::new();
    for (k, (_, when)) in cell.leakage_states().iter().enumerate() {
        let i = get(&format!("leak.s{k}"))?;
        if cell.latch.is_some() {
            // The state started from .nodeset must still be there: a state
            // that flipped at the operating point is an error, not a value.
            let out = get(&format!("leak.s{k}.out"))?;
            let want = cell.state_output(k);
            let ok = if want { out >= 0.99 * vdd } else { out <= 0.01 * vdd };
            if !ok {
                return Err(format!(
                    "cell {} leakage state {when}: the output is {out:.4} V at the operating point, not the state's {} (the stored value did not hold)",
                    cell.name,
                    u8::from(want)
                ));
            }
        }
        if i <= 0.0 {
            return Err(format!("cell {} leakage state {when}: VPWR current {i:e} A is not positive", cell.name));
        }
        let prefix = format!("leak.s{k}.");
        let names: Vec<String> = r
            .keys()
            .filter_map(|n| n.strip_prefix(&prefix).and_then(|rest| rest.strip_suffix(".id")).map(|d| d.to_string()))
            .filter(|d| !d.contains('.'))
            .collect();
        let mut devices = Vec::new();
        for d in names {
            let q = |what: &str| get(&format!("{prefix}{d}.{what}"));
            let dev = netlist.devices.iter().find(|x| x.name.to_lowercase() == d).ok_or_else(|| format!("cell {} leakage state {when}: device {d} is not in the netlist", cell.name))?;
            let supply = dev.nodes[0] == "VPWR" || dev.nodes[2] == "VPWR";
            devices.push(DeviceCurrents { id: q("id")?, ibd: q("ibd")?, ibs: q("ibs")?, igidl: q("igidl")?, igisl: q("igisl")?, isub: q("isub")?, device: d, supply });
        }
        if devices.is_empty() {
            return Err(format!("cell {} leakage state {when}: no device currents recorded", cell.name));
        }
        leakage.push(Leakage { when: when.clone(), current: i, vpb: Some(get(&format!("leak.s{k}.vpb"))?), devices });
    }
    Ok(CellResult { cell: cell.name.to_string(), point: *point, vdd, arcs, input_power, pin_caps, leakage })
}

/// Input-pin power of every holding vector. The output must hold the
/// function's level through both input edges (within half the supply): a
/// vector whose output switched is an error naming it, not a value. The
/// energy of an edge is the charge the supply (VPWR and VPB) delivers over
/// it, times VDD (see the README, "Input-pin power", for the sign).
fn input_power_from_records(cell: &CellDef, cond: &Conditions, grid: &Grid, get: &dyn Fn(&str) -> Result<f64, String>) -> Result<Vec<InputPower>, String> {
    let vdd = cond.vdd;
    let load = crate::deck::hold_load(grid);
    let mut out = Vec::new();
    for h in cell.holds() {
        let (id, label) = (h.id(), h.label());
        let level = if h.out { vdd } else { 0.0 };
        let mut rise = Vec::new();
        let mut fall = Vec::new();
        for i in 0..grid.slews.len() {
            let q = |what: &str| get(&format!("hold.{id}.{i}.{what}"));
            let (lo, hi) = (q("v_min")?, q("v_max")?);
            if (lo - level).abs() > 0.5 * vdd || (hi - level).abs() > 0.5 * vdd {
                return Err(format!(
                    "cell {} input-pin power {label} slew point {i}: the function holds {} {}, the output moved between {lo:.4} V and {hi:.4} V",
                    cell.name,
                    cell.output,
                    if h.out { "high" } else { "low" }
                ));
            }
            rise.push(vec![-(q("q_rise")? + q("q_rise_vpb")?) * vdd]);
            fall.push(vec![-(q("q_fall")? + q("q_fall_vpb")?) * vdd]);
        }
        out.push(InputPower {
            pin: h.pin.to_string(),
            when: h.when(),
            output_high: h.out,
            rise_power: Table::new(grid.slews.clone(), vec![load], rise),
            fall_power: Table::new(grid.slews.clone(), vec![load], fall),
        });
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::deck::{expected_records, Netlist};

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

    /// Records of a clean run of `cell` on a 4x2 grid: every output settled
    /// at its level, every held output held, every state leaking.
    fn records(cell: &CellDef) -> (Netlist, Grid, Records) {
        let n = Netlist::read(&cell.netlist_path(std::path::Path::new(env!("CARGO_MANIFEST_DIR")))).unwrap();
        // Four slews: the pin capacitance is read at the fourth (PINCAP_SLEW_INDEX).
        let grid = Grid { slews: vec![1e-11, 2e-11, 5e-11, 1e-10], loads: vec![1e-15, 1e-14] };
        let mut r = Records::new();
        for name in expected_records(cell, &n, &grid) {
            let q = name.rsplit('.').next().unwrap();
            let v = match q {
                "v_end_fall" => 0.0,
                "v_end_rise" => 1.8,
                "qin_rise" => -4e-15,
                "qin_fall" => 4e-15,
                "q_rise" | "q_fall" | "q_rise_vpb" | "q_fall_vpb" => -1e-14,
                "v_min" | "v_max" => 0.0,
                _ if name.starts_with("leak.") => 1e-12,
                _ => 2e-11,
            };
            r.insert(name, v);
        }
        // Held outputs sit at the function's level.
        for h in cell.holds() {
            for i in 0..grid.slews.len() {
                for q in ["v_min", "v_max"] {
                    r.insert(format!("hold.{}.{i}.{q}", h.id()), if h.out { 1.8 } else { 0.0 });
                }
            }
        }
        (n, grid, r)
    }

    #[test]
    fn a_clean_run_reads_with_both_senses() {
        let cell = crate::cells::find("xnor2_1").unwrap();
        let (n, g, r) = records(cell);
        let c = from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &r).unwrap();
        let pos = c.arc("A when B").unwrap();
        assert_eq!(pos.sense, "positive_unate");
        // Positive: the output is high after the input rises.
        assert_eq!((pos.out_after_input_rise, pos.out_after_input_fall), (1.8, 0.0));
        let neg = c.arc("A when !B").unwrap();
        assert_eq!((neg.out_after_input_rise, neg.out_after_input_fall), (0.0, 1.8));
        assert_eq!(c.leakage.len(), 4);
        assert!(c.leakage[0].devices.iter().any(|d| d.supply) && c.leakage[0].devices.iter().any(|d| !d.supply));
    }

    /// An output that did not reach its function's level at one grid point
    /// of one arc is an error naming the cell, the arc and its vector, and
    /// the point.
    #[test]
    fn an_unsettled_arc_is_an_error_naming_it() {
        let cell = crate::cells::find("o21ai_1").unwrap();
        let (n, g, mut r) = records(cell);
        r.insert("B1_10.1.0.v_end_fall".into(), 0.05);
        let e = from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &r).unwrap_err();
        assert!(e.contains("cell o21ai_1 arc B1 when A1&!A2 grid point (1,0)") && e.contains("did not settle"), "{e}");
        // Just inside 1 % of the supply is settled.
        r.insert("B1_10.1.0.v_end_fall".into(), 0.017);
        assert!(from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &r).is_ok());
    }

    /// A held output that moved more than half the supply is an error
    /// naming the holding vector; a record missing is an error naming it.
    #[test]
    fn a_held_output_that_moved_or_a_missing_record_is_an_error() {
        let cell = crate::cells::find("o21ai_1").unwrap();
        let (n, g, r) = records(cell);
        let mut bad = r.clone();
        bad.insert("hold.A1_00.0.v_min".into(), 0.89);
        let e = from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &bad).unwrap_err();
        assert!(e.contains("input-pin power A1 when !A2&!B1 slew point 0") && e.contains("holds Y high"), "{e}");
        let mut ok = r.clone();
        ok.insert("hold.A1_00.0.v_min".into(), 0.91);
        assert!(from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &ok).is_ok(), "a glitch under half the supply is held");
        let mut missing = r.clone();
        missing.remove("hold.B1_00.1.q_fall");
        assert!(from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &missing).unwrap_err().contains("record hold.B1_00.1.q_fall missing"));
    }

    /// Input-pin energy is the supply's (VPWR and VPB) charge over the input
    /// edge times VDD, delivered positive: a supply that takes charge back
    /// while the input rises gives a negative rise_power.
    #[test]
    fn input_pin_energy_sign_and_size() {
        let cell = crate::cells::find("nand2_1").unwrap();
        let (n, g, mut r) = records(cell);
        r.insert("hold.A_0.0.q_rise".into(), 1.5e-15);
        r.insert("hold.A_0.0.q_rise_vpb".into(), 0.5e-15);
        r.insert("hold.A_0.0.q_fall".into(), -1.5e-15);
        r.insert("hold.A_0.0.q_fall_vpb".into(), -0.7e-15);
        let c = from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &r).unwrap();
        let p = c.input_power("A when !B").unwrap();
        assert!((p.rise_power.values[0][0] - (-2.0e-15 * 1.8)).abs() < 1e-27);
        assert!((p.fall_power.values[0][0] - (2.2e-15 * 1.8)).abs() < 1e-27);
        assert_eq!(p.rise_power.index_2, vec![1e-15], "run at the grid's smallest load");
    }

    /// A results file whose devices lack `supply` (written before the field
    /// existed) is refused by read_results, as one where it is not a bool;
    /// the same file with it reads back whole.
    #[test]
    fn a_results_file_without_the_supply_flag_is_refused() {
        let cell = crate::cells::find("nand2_1").unwrap();
        let (n, g, r) = records(cell);
        let c = from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &r).unwrap();
        let text = serde_json::to_string(&vec![c.clone()]).unwrap();
        let (with_true, with_false) = (text.matches(",\"supply\":true").count(), text.matches(",\"supply\":false").count());
        assert!(with_true > 0 && with_false > 0, "both kinds of device are in the file");
        let d = std::env::temp_dir().join(format!("irsmith-results-supply-{}", std::process::id()));
        std::fs::create_dir_all(&d).unwrap();
        let f = d.join("train.json");
        std::fs::write(&f, &text).unwrap();
        assert_eq!(crate::flow::read_results(&f).unwrap(), vec![c]);
        // Every device without it, or only one device without it.
        let old = text.replace(",\"supply\":true", "").replace(",\"supply\":false", "");
        let one = text.replacen(",\"supply\":false", "", 1);
        let garbled = text.replacen(",\"supply\":true", ",\"supply\":\"yes\"", 1);
        for (what, t) in [("every device", &old), ("one device", &one)] {
            std::fs::write(&f, t).unwrap();
            let e = crate::flow::read_results(&f).unwrap_err();
            assert!(e.contains("not a results file") && e.contains("missing field `supply`") && e.contains("run `irsmith characterise`"), "{what}: {e}");
        }
        std::fs::write(&f, &garbled).unwrap();
        let e = crate::flow::read_results(&f).unwrap_err();
        assert!(e.contains("not a results file") && e.contains("expected a boolean"), "{e}");
        std::fs::remove_dir_all(&d).unwrap();
    }

    /// The settle check at its limits, 1 % and 99 % of the supply (0.018 V
    /// and 1.782 V at 1.8 V), on each record of a negative-unate arc; the
    /// message gives the function's levels and the simulated ones in the
    /// order of the input's edges.
    #[test]
    fn the_settle_check_just_inside_and_just_past_each_level() {
        let cell = crate::cells::find("o21ai_1").unwrap();
        let (n, g, r) = records(cell);
        let run = |q: &str, v: f64| {
            let mut r = r.clone();
            r.insert(format!("B1_10.1.0.{q}"), v);
            from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &r)
        };
        assert!(run("v_end_rise", 1.783).is_ok());
        let e = run("v_end_rise", 1.781).unwrap_err();
        assert!(e.contains("cell o21ai_1 arc B1 when A1&!A2 grid point (1,0)") && e.contains("function: 0 after the input rises, 1 after it falls; simulated 0.0000 V and 1.7810 V"), "{e}");
        assert!(run("v_end_fall", 0.017).is_ok());
        let e = run("v_end_fall", 0.019).unwrap_err();
        assert!(e.contains("grid point (1,0)") && e.contains("simulated 0.0190 V and 1.8000 V"), "{e}");
        // One grid point of one arc among every other settled one.
        let e = run("v_end_rise", 0.9).unwrap_err();
        assert!(e.contains("arc B1 when A1&!A2 grid point (1,0)"), "{e}");
    }

    /// A positive-unate arc (xnor2_1 A when B: the output rises after the
    /// input rises) that did not settle is an error too, with the levels in
    /// the positive order.
    #[test]
    fn an_unsettled_positive_unate_arc_is_an_error() {
        let cell = crate::cells::find("xnor2_1").unwrap();
        let (n, g, r) = records(cell);
        let mut bad = r.clone();
        bad.insert("A_1.0.1.v_end_rise".into(), 1.7);
        let e = from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &bad).unwrap_err();
        assert!(e.contains("cell xnor2_1 arc A when B grid point (0,1)") && e.contains("function: 1 after the input rises, 0 after it falls; simulated 1.7000 V and 0.0000 V"), "{e}");
        let mut bad = r.clone();
        bad.insert("A_1.0.1.v_end_fall".into(), 0.05);
        let e = from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &bad).unwrap_err();
        assert!(e.contains("cell xnor2_1 arc A when B grid point (0,1)") && e.contains("simulated 1.8000 V and 0.0500 V"), "{e}");
        let mut ok = r.clone();
        ok.insert("A_1.0.1.v_end_rise".into(), 1.783);
        ok.insert("A_1.0.1.v_end_fall".into(), 0.017);
        assert!(from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &ok).is_ok());
    }

    /// The hold check at half the supply (0.9 V) on each side of each held
    /// level: o21ai_1 A1 when A2&B1 holds Y low, A1 when !A2&!B1 holds it
    /// high.
    #[test]
    fn the_hold_check_just_inside_and_just_past_half_the_supply() {
        let cell = crate::cells::find("o21ai_1").unwrap();
        let (n, g, r) = records(cell);
        let run = |id: &str, q: &str, v: f64| {
            let mut r = r.clone();
            r.insert(format!("hold.{id}.1.{q}"), v);
            from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &r)
        };
        for (id, q, inside, past, label, held) in [
            ("A1_11", "v_max", 0.89, 0.91, "A1 when A2&B1", "low"),
            ("A1_11", "v_min", -0.89, -0.91, "A1 when A2&B1", "low"),
            ("A1_00", "v_min", 0.91, 0.89, "A1 when !A2&!B1", "high"),
            ("A1_00", "v_max", 2.69, 2.71, "A1 when !A2&!B1", "high"),
        ] {
            assert!(run(id, q, inside).is_ok(), "{id} {q} {inside}");
            let e = run(id, q, past).unwrap_err();
            assert!(e.contains(&format!("cell o21ai_1 input-pin power {label} slew point 1: the function holds Y {held}")), "{id} {q} {past}: {e}");
        }
    }

    /// A transition that is not positive is an error naming the arc and
    /// grid point: zero or negative fails, a tiny positive one passes, in
    /// rise_transition and in fall_transition alike.
    #[test]
    fn a_transition_that_is_not_positive_is_an_error() {
        let cell = crate::cells::find("nand2_1").unwrap();
        let (n, g, r) = records(cell);
        for q in ["rise_transition", "fall_transition"] {
            let run = |v: f64| {
                let mut r = r.clone();
                r.insert(format!("B_1.2.1.{q}"), v);
                from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &r)
            };
            assert!(run(1e-18).is_ok(), "{q}");
            for bad in [0.0, -1e-12] {
                let e = run(bad).unwrap_err();
                assert!(e.contains("cell nand2_1 arc B when A grid point (2,1): transition") && e.contains("is not positive"), "{q} {bad}: {e}");
            }
        }
    }

    /// A pin capacitance (from the input charge of the pin's first arc at
    /// PINCAP_SLEW_INDEX, PINCAP_LOAD_INDEX) that is not positive is an
    /// error naming the pin: zero fails, a tiny positive one passes, the
    /// rise and the fall one each alone. Another arc of the pin is not read.
    #[test]
    fn a_pin_capacitance_that_is_not_positive_is_an_error() {
        let cell = crate::cells::find("o21ai_1").unwrap();
        let (n, g, r) = records(cell);
        let first = cell.arcs().into_iter().find(|a| a.pin == "B1").unwrap().id();
        assert_eq!(first, "B1_01");
        let at = |id: &str, q: &str| format!("{id}.{PINCAP_SLEW_INDEX}.{PINCAP_LOAD_INDEX}.{q}");
        let run = |id: &str, q: &str, v: f64| {
            let mut r = r.clone();
            r.insert(at(id, q), v);
            from_records(cell, &n, &Coded::NOMINAL, &cond(), &g, true, &r)
        };
        // The charge drawn while the pin rises is negative, returned while it falls positive.
        for (q, bad, tiny) in [("qin_rise", 0.0, -1e-30), ("qin_fall", 0.0, 1e-30), ("qin_rise", 1e-18, -1e-30), ("qin_fall", -1e-18, 1e-30)] {
            let e = run(&first, q, bad).unwrap_err();
            assert!(e.contains("cell o21ai_1 pin B1: input charge gives a non-positive capacitance"), "{q} {bad}: {e}");
            let c = run(&first, q, tiny).unwrap();
            let p = c.pin_caps.iter().find(|p| p.pin == "B1").unwrap();
            assert!(p.rise > 0.0 && p.fall > 0.0 && (p.rise < 1e-29 || p.fall < 1e-29), "{q}: {p:?}");
        }
        assert!(run("B1_10", "qin_rise", 0.0).is_ok(), "the pin's second arc is not its capacitance");
    }
}
