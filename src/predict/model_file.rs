//! model.json: every cell's fitted surrogate under a header that records
//! the run that made it (irsmith version, simulator, training set, seeds,
//! cells and the SHA-256 of the results files fitted from). The header has
//! no wall-clock date, so the file is byte-identical for the same inputs.
use super::model::CellModel;
use serde::{Deserialize, Serialize};

/// One results file the model was fitted from.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ResultsDigest {
    /// Its path under the output folder, e.g. results/train.json.
    pub file: String,
    /// SHA-256 of its bytes, lowercase hex.
    pub sha256: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct ModelHeader {
    /// irsmith's version (Cargo package version) that ran `fit`.
    pub irsmith: String,
    /// The first identifying line of `ngspice -v` as `fit` ran it. The
    /// results files do not record their simulator; the cache key of every
    /// run holds the full `ngspice -v` text.
    pub ngspice: String,
    /// The point set the fit was trained on (with the nominal run).
    pub training_set: String,
    /// Distinct design points in that set.
    pub training_points: usize,
    /// The seeds of the training design (crate::doe): TRAIN_SEED (the
    /// D-optimal search whose corner points it takes), LHS_SEED (its
    /// hypercube) and DVTH_ENDS_SEED (its dVth-pair end points), hex.
    pub train_seed: String,
    pub lhs_seed: String,
    pub dvth_ends_seed: String,
    /// The cells modelled, in file order.
    pub cells: Vec<String>,
    /// The cells it was asked to model: every cell of cells/ or the CI
    /// sample (crate::scope); `cells` must be exactly that scope's.
    pub sample: crate::scope::Scope,
    pub results: Vec<ResultsDigest>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct ModelFile {
    pub header: ModelHeader,
    pub cells: Vec<CellModel>,
}

pub use crate::sim::cache::sha256_hex;

/// The line of `ngspice -v` output that names the simulator and its
/// version (e.g. "ngspice-45 : Circuit level simulation program"), without
/// the banner's asterisks.
pub fn ngspice_id_line(version_text: &str) -> Result<String, String> {
    version_text
        .lines()
        .map(|l| l.trim().trim_matches('*').trim())
        .find(|l| l.starts_with("ngspice"))
        .map(|l| l.to_string())
        .ok_or_else(|| format!("`ngspice -v` printed no line naming ngspice: {}", version_text.lines().take(3).collect::<Vec<_>>().join(" / ")))
}

/// Read a model file's text and check it (crate::predict::sanity) before
/// any of it is used. `what` names the file in messages.
pub fn parse_model_file(text: &str, what: &str) -> Result<ModelFile, String> {
    if text.trim_start().starts_with('[') {
        return Err(format!("{what}: a bare list of cell models without a header (the format before model files recorded their run); run `irsmith fit` again"));
    }
    let f: ModelFile = serde_json::from_str(text).map_err(|e| format!("{what}: not a model file: {e} (a model written by an earlier irsmith is not read: run `irsmith fit` again)"))?;
    super::sanity::check_model_file(&f).map_err(|e| format!("{what}: {e}"))?;
    Ok(f)
}

/// Lines for the comment block of a written Liberty file: the model and
/// the run that made it. `model_sha256` is that of model.json's bytes.
pub fn provenance_notes(h: &ModelHeader, model_sha256: &str) -> Vec<String> {
    let results = h.results.iter().map(|r| format!("{} sha256 {}", r.file, r.sha256)).collect::<Vec<_>>().join(", ");
    vec![
        format!("model: model.json sha256 {model_sha256}, fitted by irsmith {} (ngspice at fit: {})", h.irsmith, h.ngspice),
        format!("fitted from: training set {} ({} design points over the cells, each cell its own design) and the nominal run, TRAIN_SEED {}, LHS_SEED {}, DVTH_ENDS_SEED {}; cells {} (sample {})", h.training_set, h.training_points, h.train_seed, h.lhs_seed, h.dvth_ends_seed, h.cells.join(" "), h.sample.name()),
        format!("results fitted from: {results}"),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ngspice_line_of_the_banner() {
        let text = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU Direct Linear Solver\n******\n";
        assert_eq!(ngspice_id_line(text).unwrap(), "ngspice-45 : Circuit level simulation program");
        assert!(ngspice_id_line("******\n** some other program\n").is_err());
        assert!(ngspice_id_line("").is_err());
    }

    #[test]
    fn sha256_of_known_text() {
        assert_eq!(sha256_hex(b"abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    }
}

/// A model file around `cells` with a header as `fit` would write it, for
/// tests that need one on disk.
#[cfg(test)]
pub fn file_for_test(cells: Vec<CellModel>) -> ModelFile {
    ModelFile {
        header: ModelHeader {
            irsmith: env!("CARGO_PKG_VERSION").into(),
            ngspice: "ngspice-45 : Circuit level simulation program".into(),
            training_set: "train".into(),
            training_points: 145,
            train_seed: format!("{:#018x}", crate::doe::TRAIN_SEED),
            lhs_seed: format!("{:#018x}", crate::doe::LHS_SEED),
            dvth_ends_seed: format!("{:#018x}", crate::doe::DVTH_ENDS_SEED),
            cells: cells.iter().map(|m| m.cell.clone()).collect(),
            sample: crate::scope::Scope::All,
            results: vec![ResultsDigest { file: "results/train.json".into(), sha256: "ab".repeat(32) }],
        },
        cells,
    }
}
