//! One ngspice batch run: write the deck into the worker's run folder, run
//! `ngspice -b -n` (no user .spiceinit) single-threaded, and read the tagged
//! records. Every failure names the cell, arc, grid point, deck path, exit
//! status and the tail of stderr.
use super::records::{parse_records, Records};
use crate::tool_run::{limit_text, run_limited, RunError, NGSPICE_LIMIT};
use std::fmt;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;
use std::time::Duration;

/// What a job is, for messages: cell, arc (or the deck's part) and the design
/// point. Grid points are named by the record that failed.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct JobLabel {
    pub cell: String,
    pub part: String,
    pub point: String,
}

impl fmt::Display for JobLabel {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "cell {} / {} / point {}", self.cell, self.part, self.point)
    }
}

#[derive(Debug, Clone)]
pub struct SimError {
    pub label: JobLabel,
    /// The record (arc.edge.grid point.quantity) or stage that failed.
    pub what: String,
    pub deck: PathBuf,
    pub status: Option<i32>,
    pub stderr_tail: String,
}

impl fmt::Display for SimError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "ngspice failed for {}: {}\n  deck: {}\n  exit status: {}\n  stderr tail:\n{}",
            self.label,
            self.what,
            self.deck.display(),
            self.status.map(|s| s.to_string()).unwrap_or_else(|| "none (not started or killed)".into()),
            indent(&self.stderr_tail)
        )
    }
}

impl std::error::Error for SimError {}

fn indent(s: &str) -> String {
    if s.trim().is_empty() {
        return "    (empty)".into();
    }
    s.lines().map(|l| format!("    {l}")).collect::<Vec<_>>().join("\n")
}

use crate::tool_run::tail;

/// The ngspice binary: $IRSMITH_NGSPICE, else `ngspice` on PATH.
pub fn ngspice_bin() -> String {
    std::env::var("IRSMITH_NGSPICE").unwrap_or_else(|_| "ngspice".to_string())
}

/// The ngspice release the project runs: its decks, measures and cached
/// results were made with it.
pub const NGSPICE_MAJOR: u32 = 45;

/// The release `ngspice -v` names (`ngspice-45`, `ngspice-45.2`): its
/// major number and the line that names it.
pub fn version_major(text: &str) -> Result<(u32, String), String> {
    for l in text.lines() {
        let Some(at) = l.find("ngspice-") else { continue };
        let digits: String = l[at + "ngspice-".len()..].chars().take_while(|c| c.is_ascii_digit()).collect();
        if let Ok(m) = digits.parse::<u32>() {
            return Ok((m, l.trim().trim_matches('*').trim().to_string()));
        }
    }
    Err(format!("no line names an ngspice release (ngspice-<number>): {}", tail(text, 3).replace('\n', " / ")))
}

/// Accept `ngspice -v` output of release NGSPICE_MAJOR only; another
/// release is refused, naming what was found.
pub fn check_version(bin: &str, text: &str) -> Result<(), String> {
    let (major, line) = version_major(text).map_err(|e| format!("'{bin} -v': {e}; irsmith needs ngspice {NGSPICE_MAJOR}"))?;
    if major != NGSPICE_MAJOR {
        return Err(format!("'{bin}' is ngspice {major} ('{line}'); irsmith needs ngspice {NGSPICE_MAJOR}: install it or set IRSMITH_NGSPICE to its binary"));
    }
    Ok(())
}

/// `ngspice -v` output, part of every cache key. Fails if ngspice is
/// missing or is not release NGSPICE_MAJOR.
pub fn ngspice_version() -> Result<String, String> {
    static V: OnceLock<Result<String, String>> = OnceLock::new();
    V.get_or_init(|| {
        let bin = ngspice_bin();
        let out = run_limited(Command::new(&bin).arg("-v").env("OMP_NUM_THREADS", "1"), NGSPICE_LIMIT).map_err(|e| match e {
            RunError::Start(e) => format!("cannot run ngspice ('{bin}'): {e}; install ngspice 45 or set IRSMITH_NGSPICE"),
            RunError::Wait(e) => format!("waiting for '{bin} -v' failed: {e}"),
            RunError::TimedOut { limit, stderr, .. } => format!("'{bin} -v' did not finish within its time limit of {} and was killed; stderr tail: {}", limit_text(limit), tail(&stderr, 3).replace('\n', " / ")),
        })?;
        let text = out.stdout.clone();
        if out.status != Some(0) || !text.contains("ngspice") {
            return Err(format!("'{bin} -v' did not identify ngspice (status {:?}): {}", out.status, tail(&text, 3)));
        }
        check_version(&bin, &text)?;
        // Keep the identifying lines only; drop build dates that vary by binary? No:
        // a different binary is a different simulator, so the whole text counts.
        Ok(text)
    })
    .clone()
}

/// Run one deck in `run_dir` (created if absent) and return its records. All
/// names in `expected` must be present with finite values. The run has
/// ngspice's time limit (crate::tool_run::NGSPICE_LIMIT): past it, ngspice
/// is killed and the deck fails.
pub fn run_deck(label: &JobLabel, deck_text: &str, staged: &[(String, std::sync::Arc<str>)], run_dir: &Path, expected: &[String]) -> Result<Records, SimError> {
    run_deck_with(&ngspice_bin(), NGSPICE_LIMIT, label, deck_text, staged, run_dir, expected)
}

/// run_deck with the ngspice binary and the time limit given.
pub fn run_deck_with(bin: &str, limit: Duration, label: &JobLabel, deck_text: &str, staged: &[(String, std::sync::Arc<str>)], run_dir: &Path, expected: &[String]) -> Result<Records, SimError> {
    let deck = run_dir.join("deck.sp");
    let err = |what: String, status: Option<i32>, stderr: &str| SimError {
        label: label.clone(),
        what,
        deck: deck.clone(),
        status,
        stderr_tail: tail(stderr, 15),
    };
    std::fs::create_dir_all(run_dir).map_err(|e| err(format!("cannot create run folder: {e}"), None, ""))?;
    for (name, text) in staged {
        let p = run_dir.join(name);
        std::fs::write(&p, text.as_bytes()).map_err(|e| err(format!("cannot write {}: {e}", p.display()), None, ""))?;
    }
    std::fs::write(&deck, deck_text).map_err(|e| err(format!("cannot write deck: {e}"), None, ""))?;
    let mut cmd = Command::new(bin);
    cmd.args(["-b", "-n", "deck.sp"]).current_dir(run_dir).env("OMP_NUM_THREADS", "1").env_remove("SPICE_SCRIPTS");
    let out = match run_limited(&mut cmd, limit) {
        Ok(out) => out,
        Err(RunError::Start(e)) => return Err(err(format!("cannot start '{bin}': {e}"), None, "")),
        Err(RunError::Wait(e)) => return Err(err(format!("waiting for '{bin}' failed: {e}"), None, "")),
        Err(RunError::TimedOut { limit, stdout, stderr }) => {
            std::fs::write(run_dir.join("ngspice.log"), format!("{stdout}\n--- stderr ---\n{stderr}")).ok();
            return Err(err(format!("did not finish within the time limit of an ngspice run, {}, and was killed (a hung or runaway deck gives no result)", limit_text(limit)), None, &stderr));
        }
    };
    let (stdout, stderr) = (out.stdout.as_str(), out.stderr.as_str());
    std::fs::write(run_dir.join("ngspice.log"), format!("{stdout}\n--- stderr ---\n{stderr}")).ok();
    let status = out.status;
    // ngspice exits 0 after many errors in batch mode: its error lines about
    // the circuit are failures too, and they name the cause when it exits
    // non-zero.
    let mut cause = None;
    for l in stderr.lines().chain(stdout.lines()) {
        let lt = l.trim_start();
        if lt.starts_with("Error on line")
            || lt.contains("could not find a valid modelname")
            || lt.starts_with("Error: circuit not parsed")
            || lt.contains("unknown subckt")
            || lt.contains("Unable to find definition of model")
            || lt.contains("timestep too small")
        {
            cause = Some(lt.to_string());
            break;
        }
    }
    if status != Some(0) {
        let what = match &cause {
            Some(c) => format!("non-zero exit; ngspice reported: {c}"),
            None => "non-zero exit".to_string(),
        };
        return Err(err(what, status, stderr));
    }
    if let Some(c) = cause {
        return Err(err(format!("ngspice reported: {c}"), status, stderr));
    }
    let (recs, bad) = parse_records(stdout);
    if let Some(b) = bad.first() {
        return Err(err(format!("measure {b} failed (no value){}", more(&bad)), status, stderr));
    }
    let missing: Vec<String> = expected.iter().filter(|n| !recs.contains_key(*n)).cloned().collect();
    if let Some(m) = missing.first() {
        return Err(err(format!("measure {m} missing from the output{}", more(&missing)), status, stderr));
    }
    Ok(recs)
}

fn more(v: &[String]) -> String {
    if v.len() > 1 {
        format!(" (and {} more)", v.len() - 1)
    } else {
        String::new()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const V45: &str = "******\n** ngspice-45 : Circuit level simulation program\n** Compiled with KLU Direct Linear Solver\n******\n";

    #[test]
    fn only_release_45_is_accepted_and_another_is_named() {
        assert_eq!(version_major(V45).unwrap(), (45, "ngspice-45 : Circuit level simulation program".to_string()));
        assert!(check_version("ngspice", V45).is_ok());
        assert!(check_version("ngspice", &V45.replace("ngspice-45 ", "ngspice-45.2 ")).is_ok());
        // Just below and just above, and a far one.
        for other in [44, 46, 4, 450] {
            let e = check_version("/x/ngspice", &V45.replace("ngspice-45 ", &format!("ngspice-{other} "))).unwrap_err();
            assert!(e.contains(&format!("is ngspice {other} ('ngspice-{other} :")) && e.contains("needs ngspice 45") && e.contains("/x/ngspice"), "{e}");
        }
        // No release named at all: refused, not taken for 45.
        for text in ["** ngspice : Circuit level simulation program\n", "", "** ngspice-x1\n"] {
            let e = check_version("ngspice", text).unwrap_err();
            assert!(e.contains("no line names an ngspice release"), "{e}");
        }
    }

    /// A stand-in ngspice (a shell script) that prints one record after
    /// `secs`, as a deck that measures `a.tf` would.
    fn stand_in(tag: &str, secs: &str) -> (std::path::PathBuf, std::path::PathBuf) {
        crate::tool_run::tests::stand_in(tag, &format!("echo 'stand-in ngspice on' >&2; sleep {secs}; echo 'IRS a.tf 1.5e-10'"))
    }

    fn label() -> JobLabel {
        JobLabel { cell: "inv_4".into(), part: "arcs+leakage".into(), point: "nominal".into() }
    }

    #[test]
    fn a_deck_past_the_time_limit_fails_naming_the_deck_and_the_limit() {
        let (d, bin) = stand_in("ng-hang", "30");
        let run = d.join("run");
        let t = std::time::Instant::now();
        let e = run_deck_with(bin.to_str().unwrap(), Duration::from_millis(400), &label(), "* deck\n.end\n", &[], &run, &["a.tf".to_string()]).unwrap_err();
        assert!(t.elapsed() < Duration::from_secs(5), "not ended at its limit: {:?}", t.elapsed());
        let text = e.to_string();
        assert!(text.contains("time limit") && text.contains("0.400 s") && text.contains(&run.join("deck.sp").display().to_string()), "{text}");
        assert!(text.contains("cell inv_4 / arcs+leakage / point nominal") && text.contains("exit status: none") && text.contains("stand-in ngspice on"), "{text}");
        std::fs::remove_dir_all(d).ok();
    }

    #[test]
    fn a_deck_just_inside_the_time_limit_gives_its_records() {
        let (d, bin) = stand_in("ng-inside", "0.3");
        let r = run_deck_with(bin.to_str().unwrap(), Duration::from_millis(1500), &label(), "* deck\n.end\n", &[], &d.join("run"), &["a.tf".to_string()]).unwrap();
        assert_eq!(r["a.tf"], 1.5e-10);
        // The same run with a limit just under its length fails.
        let e = run_deck_with(bin.to_str().unwrap(), Duration::from_millis(150), &label(), "* deck\n.end\n", &[], &d.join("run"), &["a.tf".to_string()]).unwrap_err();
        assert!(e.to_string().contains("time limit"), "{e}");
        std::fs::remove_dir_all(d).ok();
    }

    #[test]
    fn a_garbled_record_from_a_run_inside_the_limit_is_still_an_error() {
        let (d, bin) = crate::tool_run::tests::stand_in("ng-garbled", "echo 'IRS a.tf 1.5e-1x'");
        let e = run_deck_with(bin.to_str().unwrap(), Duration::from_secs(5), &label(), "* deck\n.end\n", &[], &d.join("run"), &["a.tf".to_string()]).unwrap_err();
        assert!(e.to_string().contains("measure a.tf failed"), "{e}");
        std::fs::remove_dir_all(d).ok();
    }
}
