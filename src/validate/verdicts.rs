//! out/verdicts.json: one verdict per Liberty entry of every modelled cell,
//! written by `irsmith validate` from the held-out, pair-corner and box-vertex runs, for
//! the model.json whose SHA-256 it records. `predict` leaves out exactly the
//! entries whose verdict misses; the `verdicts` gate compares those with
//! UNMET.md's list. A file that is missing, garbled, incomplete or made for
//! another model is an error everywhere it is read, never an empty list.
use super::entry::{model_entries, Entry, Exclusion};
use crate::cells;
use crate::flow::Paths;
use crate::point::Coded;
use crate::predict::model::CellModel;
use crate::units::{self, trimmed};
use serde::{Deserialize, Serialize};

/// The point sets a verdict is judged over, in order: the held-out Latin
/// hypercube, the dVth pair corners (the cross term the paper's Tables 4 and
/// 5 stress) and the 64 vertices of the coded box (doe::box_vertices: the
/// ends of every range at once, where the quadratic's error is greatest and
/// which neither other set reaches).
pub const VERDICT_SETS: [&str; 3] = ["holdout", "corners", "vertices"];

/// One design point of a set, as the verdicts file names it.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct PointRef {
    pub set: String,
    pub name: String,
    pub coded: Coded,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct SetPoints {
    pub set: String,
    pub points: Vec<PointRef>,
}

/// The verdict of one entry of one cell over every point of every set: its
/// worst item (largest error / allowed ratio), in SI units.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct EntryVerdict {
    pub cell: String,
    /// The entry's name (see validate::entry).
    pub entry: String,
    /// How many items were judged for it.
    pub items: usize,
    pub worst_error: f64,
    /// The error allowed at that item.
    pub allowed: f64,
    /// worst_error / allowed; infinite for a mismatch under an exact limit
    /// (timing_sense), written as the string "infinite".
    #[serde(with = "ratio_json")]
    pub ratio: f64,
    /// The Liberty table or attribute of the worst item (cell_fall,
    /// leakage_power, fall_capacitance, timing_sense, ...).
    pub table: String,
    /// Its grid point (index_1 row, index_2 column) and the index values
    /// there (s, F), for a table.
    pub grid: Option<[usize; 2]>,
    pub index: Option<[f64; 2]>,
    /// The written-and-read-back value and the direct run's (leakage as a
    /// current, A; timing_sense as -1 negative, +1 positive, 0 non-unate).
    pub predicted: f64,
    pub direct: f64,
    pub point: PointRef,
    pub pass: bool,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct VerdictsFile {
    /// SHA-256 (hex) of the model.json bytes that were judged.
    pub model_sha256: String,
    pub sets: Vec<SetPoints>,
    pub verdicts: Vec<EntryVerdict>,
}

mod ratio_json {
    use serde::{Deserialize, Deserializer, Serialize, Serializer};

    #[derive(Serialize, Deserialize)]
    #[serde(untagged)]
    enum R {
        N(f64),
        S(String),
    }

    pub fn serialize<S: Serializer>(v: &f64, s: S) -> Result<S::Ok, S::Error> {
        if v.is_finite() {
            s.serialize_f64(*v)
        } else if *v == f64::INFINITY {
            s.serialize_str("infinite")
        } else {
            Err(serde::ser::Error::custom(format!("ratio {v} is neither finite nor +infinite")))
        }
    }

    pub fn deserialize<'de, D: Deserializer<'de>>(d: D) -> Result<f64, D::Error> {
        match R::deserialize(d)? {
            R::N(v) => Ok(v),
            R::S(s) if s == "infinite" => Ok(f64::INFINITY),
            R::S(s) => Err(serde::de::Error::custom(format!("ratio '{s}' is not a number nor \"infinite\""))),
        }
    }
}

pub fn verdicts_path(paths: &Paths) -> std::path::PathBuf {
    paths.out.join("verdicts.json")
}

/// The unit word of a table's values in a verdict (SI).
pub fn unit_of(table: &str) -> &'static str {
    match table {
        "cell_rise" | "cell_fall" | "rise_transition" | "fall_transition" | "rise_constraint" | "fall_constraint" => "s",
        "rise_power" | "fall_power" => "J",
        "leakage_power" => "A",
        "timing_sense" => "(sense)",
        _ => "F",
    }
}

/// A time in ns, as trimmed.
fn ns(t: f64) -> String {
    trimmed(t * 1e9)
}

/// The specification's limit of a table's values (crate::limits); None
/// for timing_sense, which must match exactly.
pub fn limit_of(table: &str) -> Option<crate::validate::compare::Limit> {
    use crate::limits::{DELAY_LIMIT, ENERGY_LIMIT, LEAKAGE_LIMIT, PIN_CAP_LIMIT};
    match unit_of(table) {
        "s" => Some(DELAY_LIMIT),
        "J" => Some(ENERGY_LIMIT),
        "A" => Some(LEAKAGE_LIMIT),
        "(sense)" => None,
        _ => Some(PIN_CAP_LIMIT),
    }
}

/// The limit an entry is judged by, as UNMET.md's fourth column names it:
/// the specification's (crate::limits), by the table of the worst item,
/// its terms in the reports' units (crate::units).
pub fn limit_text(table: &str) -> String {
    let base = unit_of(table);
    let (Some(limit), Some(unit)) = (limit_of(table), units::PrintUnit::for_base(base)) else { return "timing_sense, exact".into() };
    let name = match base {
        "s" => "delay",
        "J" => "energy",
        "A" => "leakage",
        _ => "pin capacitance",
    };
    format!("the {name} limit, {}", units::limit_terms(limit, unit))
}

impl EntryVerdict {
    /// The verdict's figures as a listed miss (super::listed): its worst
    /// error, ratio, table, grid point (one index for a one-column table:
    /// min_pulse_width and input-pin power), the index values in words,
    /// predicted, direct and point; the same figures describe() gives.
    pub fn measured_figure(&self) -> Result<super::listed::MeasuredFigure, String> {
        let entry: Entry = self.entry.parse()?;
        let one_column = matches!(&entry, Entry::InputPower(_)) || self.entry.ends_with(" min_pulse_width");
        let index_text = match (&entry, self.grid, self.index) {
            (Entry::Constraint(label), Some(_), Some([s, c])) => {
                let (pin, _) = label.split_once(' ').ok_or_else(|| format!("entry '{}' names no pin", self.entry))?;
                let def = cells::find(&self.cell).ok_or_else(|| format!("verdict of unknown cell {}", self.cell))?;
                let related = def.latch.as_ref().map(|l| l.enable).ok_or_else(|| format!("cell {} has a constraint verdict but no latch", self.cell))?;
                Some(if one_column {
                    format!("{related} at {} ns", ns(s))
                } else if ns(s) == ns(c) {
                    format!("{related} and {pin} at {} ns", ns(s))
                } else {
                    format!("{related} at {} ns and {pin} at {} ns", ns(s), ns(c))
                })
            }
            (_, Some(_), Some([s, _])) if one_column => Some(format!("input transition {} ns", ns(s))),
            (_, Some(_), Some([s, c])) => Some(format!("input transition {} ns and load {} {}", ns(s), trimmed(units::CAPACITANCE.of(c)), units::CAPACITANCE.label)),
            _ => None,
        };
        Ok(super::listed::MeasuredFigure {
            error: self.worst_error,
            base: match unit_of(&self.table) {
                "(sense)" => "sense",
                u => u,
            },
            ratio: self.ratio,
            table: Some(self.table.clone()),
            grid: self.grid.map(|[i, j]| if one_column { vec![i] } else { vec![i, j] }),
            index_text,
            predicted: Some(self.predicted),
            direct: Some(self.direct),
            point: Some(self.point.name.clone()),
        })
    }

    /// The row of UNMET.md's table "Left out of the written library" for
    /// this verdict, as `irsmith validate` prints it for each miss: `| cell
    /// | entry | measured worst error | limit |`, the third column written
    /// by super::listed::format_listed.
    pub fn unmet_row(&self) -> Result<String, String> {
        let figures = super::listed::format_listed(&self.measured_figure()?)?;
        Ok(format!("| {} | {} | {figures} | {} |", self.cell, self.entry, limit_text(&self.table)))
    }

    pub fn exclusion(&self) -> Result<Exclusion, String> {
        Ok(Exclusion { cell: self.cell.clone(), entry: self.entry.parse::<Entry>()? })
    }

    /// One line: the entry, its worst error against the allowed error, and
    /// where (table, grid point, set, point and its coded coordinates).
    pub fn describe(&self) -> String {
        // A constraint table's indexes are the related pin's transition and
        // the constrained pin's (none for min_pulse_width), both in s.
        let constraint = self.entry.starts_with("constraint ");
        let grid = match (self.grid, self.index) {
            (Some([i, _]), Some([s, _])) if constraint && self.entry.ends_with(" min_pulse_width") => format!(" ({i}) at related pin transition {:.4} ns", s * 1e9),
            (Some([i, j]), Some([s, c])) if constraint => format!(" ({i},{j}) at related pin transition {:.4} ns, constrained pin transition {:.4} ns", s * 1e9, c * 1e9),
            (Some([i, j]), Some([s, c])) => format!(" ({i},{j}) at slew {:.4} ns, load {:.4} {}", s * 1e9, units::CAPACITANCE.of(c), units::CAPACITANCE.label),
            _ => String::new(),
        };
        let coded: Vec<String> = self.point.coded.0.iter().map(|v| format!("{v:.4}")).collect();
        format!(
            "{} {}: worst error {:.3e} {u} (allowed {:.3e} {u}, ratio {}) in {}{grid}, predicted {:.4e} against direct {:.4e}, at {} point {} (coded {}), over {} items",
            self.cell,
            self.entry,
            self.worst_error,
            self.allowed,
            if self.ratio.is_finite() { format!("{:.3}", self.ratio) } else { "infinite".into() },
            self.table,
            self.predicted,
            self.direct,
            self.point.set,
            self.point.name,
            coded.join(", "),
            self.items,
            u = unit_of(&self.table),
        )
    }
}

impl VerdictsFile {
    /// The verdicts that miss.
    pub fn missed(&self) -> Vec<&EntryVerdict> {
        self.verdicts.iter().filter(|v| !v.pass).collect()
    }

    pub fn exclusions(&self) -> Result<Vec<Exclusion>, String> {
        self.missed().into_iter().map(|v| v.exclusion()).collect()
    }

    pub fn find(&self, ex: &Exclusion) -> Option<&EntryVerdict> {
        self.verdicts.iter().find(|v| v.cell == ex.cell && v.entry.parse::<Entry>().ok().as_ref() == Some(&ex.entry))
    }

    /// Check the file against the model it is read with: the hash, the sets
    /// and their points (the declared hold-out and pair-corner points), and
    /// one well-formed verdict for every entry of every modelled cell.
    pub fn check(&self, models: &[CellModel], model_sha256: &str) -> Result<(), String> {
        if self.model_sha256 != model_sha256 {
            return Err(format!("the verdicts were made for another model.json (sha256 {}, model.json now {model_sha256}): run irsmith validate", self.model_sha256));
        }
        let names: Vec<&str> = self.sets.iter().map(|s| s.set.as_str()).collect();
        if names != VERDICT_SETS {
            return Err(format!("the verdicts cover the sets {names:?}, not {VERDICT_SETS:?}: run irsmith validate"));
        }
        for s in &self.sets {
            let declared = crate::flow::point_set(&s.set)?;
            let ok = declared.len() == s.points.len() && declared.iter().zip(&s.points).all(|(d, p)| d.name == p.name && p.set == s.set && crate::doe::same_point(&d.point, &p.coded));
            if !ok {
                return Err(format!("the verdicts' {} points are not the declared {} points of that set: run irsmith validate", s.set, declared.len()));
            }
        }
        let mut seen = vec![false; self.verdicts.len()];
        for m in models {
            let def = cells::find(&m.cell).ok_or_else(|| format!("model of unknown cell {}", m.cell))?;
            for e in model_entries(def, m)? {
                let name = e.to_string();
                let k: Vec<usize> = (0..self.verdicts.len()).filter(|&k| self.verdicts[k].cell == m.cell && self.verdicts[k].entry == name).collect();
                if k.len() != 1 {
                    return Err(format!("the verdicts hold {} records of {} {name}, not one: run irsmith validate", k.len(), m.cell));
                }
                seen[k[0]] = true;
            }
        }
        if let Some(k) = seen.iter().position(|s| !s) {
            let v = &self.verdicts[k];
            return Err(format!("the verdicts hold {} {}, which is no entry of the model: run irsmith validate", v.cell, v.entry));
        }
        for v in &self.verdicts {
            let what = format!("verdict of {} {}", v.cell, v.entry);
            v.entry.parse::<Entry>().map_err(|e| format!("{what}: {e}"))?;
            for (n, x) in [("worst_error", v.worst_error), ("allowed", v.allowed), ("predicted", v.predicted), ("direct", v.direct)] {
                if !x.is_finite() {
                    return Err(format!("{what}: {n} {x} is not finite"));
                }
            }
            if v.items == 0 || v.worst_error < 0.0 || v.allowed < 0.0 || v.ratio.is_nan() || v.ratio < 0.0 {
                return Err(format!("{what}: garbled (items {}, error {}, allowed {}, ratio {})", v.items, v.worst_error, v.allowed, v.ratio));
            }
            if v.pass != (v.worst_error <= v.allowed) {
                return Err(format!("{what}: pass {} disagrees with error {:e} against allowed {:e}", v.pass, v.worst_error, v.allowed));
            }
            if !self.sets.iter().any(|s| s.set == v.point.set && s.points.iter().any(|p| p == &v.point)) {
                return Err(format!("{what}: its point {} {} is not one of the verdicts' points", v.point.set, v.point.name));
            }
        }
        Ok(())
    }
}

/// Read out/verdicts.json and check it against `models` (see
/// [`VerdictsFile::check`]).
pub fn read_verdicts(paths: &Paths, models: &[CellModel], model_sha256: &str) -> Result<VerdictsFile, String> {
    let p = verdicts_path(paths);
    let t = std::fs::read_to_string(&p).map_err(|e| format!("cannot read {}: {e} (run irsmith validate)", p.display()))?;
    let v: VerdictsFile = serde_json::from_str(&t).map_err(|e| format!("{}: not a verdicts file: {e} (run irsmith validate)", p.display()))?;
    v.check(models, model_sha256).map_err(|e| format!("{}: {e}", p.display()))?;
    Ok(v)
}

/// The model and its checked verdicts, both read from the output folder.
pub fn read_model_and_verdicts(paths: &Paths) -> Result<(Vec<CellModel>, VerdictsFile), String> {
    let (models, hash) = crate::flow::read_model_file(&paths.model()).map(|(f, sha)| (f.cells, sha))?;
    let v = read_verdicts(paths, &models, &hash)?;
    Ok((models, v))
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    /// A verdicts file for `models`: one verdict per entry, all passing but
    /// those in `miss`.
    pub fn verdicts_for(models: &[CellModel], hash: &str, miss: &[(&str, &str)]) -> VerdictsFile {
        let sets: Vec<SetPoints> = VERDICT_SETS
            .iter()
            .map(|s| SetPoints { set: s.to_string(), points: crate::flow::point_set(s).unwrap().into_iter().map(|p| PointRef { set: s.to_string(), name: p.name, coded: p.point }).collect() })
            .collect();
        let mut verdicts = Vec::new();
        for m in models {
            let def = cells::find(&m.cell).unwrap();
            for e in model_entries(def, m).unwrap() {
                let bad = miss.iter().any(|(c, n)| *c == m.cell && *n == e.to_string());
                verdicts.push(EntryVerdict {
                    cell: m.cell.clone(),
                    entry: e.to_string(),
                    items: 3,
                    worst_error: if bad { 2.2e-12 } else { 1e-12 },
                    allowed: 2e-12,
                    ratio: if bad { 1.1 } else { 0.5 },
                    table: "cell_fall".into(),
                    grid: Some([6, 0]),
                    index: Some([1.5e-9, 0.5e-15]),
                    predicted: 10e-12,
                    direct: 11e-12,
                    point: sets[1].points[1].clone(),
                    pass: !bad,
                });
            }
        }
        VerdictsFile { model_sha256: hash.into(), sets, verdicts }
    }

    #[test]
    fn a_verdicts_file_reads_back_and_its_checks_hold() {
        let models = crate::validate::fixtures::models();
        let mut v = verdicts_for(&models, "h", &[("nand2_1", "arc A when B timing")]);
        v.verdicts[0].ratio = f64::INFINITY;
        v.verdicts[0].worst_error = 2.0;
        v.verdicts[0].allowed = 0.0;
        v.verdicts[0].pass = false;
        let text = serde_json::to_string(&v).unwrap();
        assert!(text.contains("\"ratio\":\"infinite\""));
        let back: VerdictsFile = serde_json::from_str(&text).unwrap();
        assert_eq!(back, v);
        back.check(&models, "h").unwrap();
        assert_eq!(back.exclusions().unwrap().len(), 2);
        assert!(back.check(&models, "other").unwrap_err().contains("run irsmith validate"));
        // Incomplete, doubled, inconsistent, non-finite, foreign points.
        let mut w = v.clone();
        w.verdicts.pop();
        assert!(w.check(&models, "h").is_err());
        let mut w = v.clone();
        w.verdicts.push(w.verdicts[3].clone());
        assert!(w.check(&models, "h").is_err());
        let mut w = v.clone();
        w.verdicts[3].pass = false;
        assert!(w.check(&models, "h").is_err());
        let mut w = v.clone();
        w.verdicts[3].predicted = f64::NAN;
        assert!(w.check(&models, "h").is_err());
        let mut w = v.clone();
        w.verdicts[3].items = 0;
        assert!(w.check(&models, "h").is_err());
        let mut w = v.clone();
        w.sets[0].points.pop();
        assert!(w.check(&models, "h").is_err());
        let mut w = v.clone();
        w.verdicts[3].point.coded.0[0] = 0.5;
        assert!(w.check(&models, "h").is_err());
        let mut w = v.clone();
        w.verdicts[3].entry = "arc A delay".into();
        assert!(w.check(&models, "h").is_err());
    }
}
