//! One run of an outside tool (ngspice, OpenSTA, Yosys) under a time limit.
//!
//! A hung tool must fail the run, not hang CI: every run is spawned in a
//! process group of its own, its two pipes are read while it runs, and
//! `try_wait` is polled; past the tool's limit the whole group is killed
//! (Yosys starts ABC as a child of its own, and a stand-in script its
//! commands: killing the first process alone would leave them holding the
//! pipes) and the caller gets `RunError::TimedOut`, which it turns into an
//! error naming the deck or script, the limit, the exit status and the
//! tail of stderr. A run past its limit is never a result.
//!
//! The limits are one fixed figure per tool, 20 times the longest run of
//! that tool measured on this project's own decks and scripts and at least
//! a minute, so that a loaded or slower machine stays far inside them while
//! a hang ends within minutes (README, "Time limits of the outside tools").
//! There is no switch to change them: a test that needs a small limit calls
//! the functions that take one (run_limited, run_deck_with, ...).
//! Because the group is the tool's own, a Ctrl-C at the terminal reaches
//! irsmith and not the tool: a deck under way runs to its end after irsmith
//! has stopped, with no limit then.
use std::io::Read;
use std::os::unix::process::CommandExt;
use std::process::{Child, Command, Stdio};
use std::sync::mpsc;
use std::time::{Duration, Instant};

/// One ngspice batch run (a cell deck, a constraint round, a timed path, an
/// hvt copy, an entries-gate deck): 20 times 35 s, rounded up from the
/// longest run measured. Measured with a timing wrapper on every deck of
/// `characterise --set nominal` (fresh cache) and of `check entries`,
/// `check kit` and `check path` (2026-12-19, ngspice-45, three workers, 8
/// cores under a load of 5 to 7): the path gate's two timed-path decks 18.7 s
/// of wall time (34.5 CPU-s: those decks leave ngspice two threads),
/// dlxtp_1's cell deck 15.5 s, round 0 of its constraint search (both ends
/// of every search in one deck) 15.1 s; under a load of 20 the seeded
/// constraint rounds took twice their CPU time in wall time, and the issue
/// "CI on a fixed sample within 60 minutes" measured dlxtp_1's cell deck at
/// 34 CPU-s on a loaded machine. 700 s is 20 times that 35 s.
pub const NGSPICE_LIMIT: Duration = Duration::from_secs(700);
/// One OpenSTA script (read a library, time the sign-off netlist, report a
/// path's arrivals). The longest measured, with the same wrapper on `check
/// liberty`, `check synth` and `check path` (2026-12-19): path_arrival.tcl
/// at 0.07 s of wall time. Twenty times that is under 2 s, which a start
/// of the tool on a loaded machine could pass, so a tool's limit is at
/// least a minute: 60 s.
pub const STA_LIMIT: Duration = Duration::from_secs(60);
/// One Yosys mapping (sta/synth.ys.tmpl with its ABC step). The longest
/// measured, on the same run: the synth gate's mapping of
/// tests/cases/signoff.v onto the variant library at 0.24 s of wall time;
/// twenty times that is 5 s, under the minute a tool's limit is at least:
/// 60 s.
pub const YOSYS_LIMIT: Duration = Duration::from_secs(60);

/// How long the pipes may stay open after the tool's group was ended: a
/// process that left the group (setsid) may hold them; its output is then
/// given up rather than waited for.
const PIPE_GRACE: Duration = Duration::from_secs(5);
/// How often `try_wait` is polled.
const POLL: Duration = Duration::from_millis(10);

/// What one run printed and how it ended.
#[derive(Debug, Clone)]
pub struct ToolRun {
    pub stdout: String,
    pub stderr: String,
    /// None when the tool was ended by a signal.
    pub status: Option<i32>,
}

/// Why a run gave no result.
#[derive(Debug, Clone)]
pub enum RunError {
    /// The binary did not start (missing, not executable).
    Start(String),
    /// Waiting for it failed.
    Wait(String),
    /// It ran past `limit` and its process group was killed; what it had
    /// printed by then.
    TimedOut { limit: Duration, stdout: String, stderr: String },
}

/// The last `n` lines of `s`.
pub fn tail(s: &str, n: usize) -> String {
    let lines: Vec<&str> = s.lines().collect();
    lines[lines.len().saturating_sub(n)..].join("\n")
}

/// `limit` as the messages write it.
pub fn limit_text(limit: Duration) -> String {
    if limit.subsec_millis() == 0 {
        format!("{} s", limit.as_secs())
    } else {
        format!("{:.3} s", limit.as_secs_f64())
    }
}

extern "C" {
    // POSIX kill(2), from the C library std links against: with a negative
    // pid it signals every process of that group.
    fn kill(pid: i32, sig: i32) -> i32;
}
const SIGKILL: i32 = 9;

/// Kill every process of the group `pgid` (the tool and what it started).
/// A group already gone is not an error.
fn kill_group(pgid: u32) {
    if let Ok(p) = i32::try_from(pgid) {
        if p > 0 {
            // SAFETY: kill(2) takes two integers and touches no memory of
            // ours; -p names the group made for this run alone.
            unsafe {
                kill(-p, SIGKILL);
            }
        }
    }
}

/// A thread that reads one pipe to its end and sends what it read.
fn reader<R: Read + Send + 'static>(mut pipe: R) -> mpsc::Receiver<Vec<u8>> {
    let (tx, rx) = mpsc::channel();
    std::thread::spawn(move || {
        let mut buf = Vec::new();
        pipe.read_to_end(&mut buf).ok();
        tx.send(buf).ok();
    });
    rx
}

/// What a reader collected, waiting at most until `deadline`.
fn collect(rx: &mpsc::Receiver<Vec<u8>>, deadline: Instant) -> String {
    let wait = deadline.saturating_duration_since(Instant::now());
    String::from_utf8_lossy(&rx.recv_timeout(wait).unwrap_or_default()).to_string()
}

/// Poll `child` until it exits or `limit` has passed since `start`;
/// Ok(None) on expiry.
fn wait_within(child: &mut Child, start: Instant, limit: Duration) -> Result<Option<std::process::ExitStatus>, String> {
    loop {
        match child.try_wait() {
            Ok(Some(st)) => return Ok(Some(st)),
            Ok(None) if start.elapsed() >= limit => return Ok(None),
            Ok(None) => std::thread::sleep(POLL),
            Err(e) => return Err(e.to_string()),
        }
    }
}

/// Run `cmd` (stdin closed, both pipes read while it runs) in a process
/// group of its own, for at most `limit`. On expiry the group is killed
/// and the run is `RunError::TimedOut` with what it had printed. When the
/// tool exits, whatever it left running in its group is ended too, so no
/// stray child outlives the run or keeps its pipes open.
pub fn run_limited(cmd: &mut Command, limit: Duration) -> Result<ToolRun, RunError> {
    cmd.stdin(Stdio::null()).stdout(Stdio::piped()).stderr(Stdio::piped()).process_group(0);
    let start = Instant::now();
    let mut child = cmd.spawn().map_err(|e| RunError::Start(e.to_string()))?;
    let pgid = child.id();
    let out_rx = reader(child.stdout.take().expect("piped stdout"));
    let err_rx = reader(child.stderr.take().expect("piped stderr"));
    let waited = wait_within(&mut child, start, limit);
    kill_group(pgid);
    if !matches!(waited, Ok(Some(_))) {
        child.kill().ok();
        child.wait().ok();
    }
    let deadline = Instant::now() + PIPE_GRACE;
    let stdout = collect(&out_rx, deadline);
    let stderr = collect(&err_rx, deadline);
    match waited {
        Ok(Some(st)) => Ok(ToolRun { stdout, stderr, status: st.code() }),
        Ok(None) => Err(RunError::TimedOut { limit, stdout, stderr }),
        Err(e) => Err(RunError::Wait(e)),
    }
}

/// A new folder under the system's temporary folder (std::env::temp_dir),
/// named `irsmith-<tag>-<process id>-<call number>-<nanoseconds>` so that
/// it is unique to the process and the call. It is made with create_dir:
/// a folder already there is an error, never shared. The caller removes it.
pub fn temp_dir_unique(tag: &str) -> Result<std::path::PathBuf, String> {
    use std::sync::atomic::{AtomicUsize, Ordering};
    static N: AtomicUsize = AtomicUsize::new(0);
    let nanos = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map(|d| d.subsec_nanos()).unwrap_or(0);
    let d = std::env::temp_dir().join(format!("irsmith-{tag}-{}-{}-{nanos}", std::process::id(), N.fetch_add(1, Ordering::Relaxed)));
    std::fs::create_dir(&d).map_err(|e| format!("cannot create the temporary folder {}: {e}", d.display()))?;
    Ok(d)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use std::path::{Path, PathBuf};

    /// A stand-in tool: a shell script in a fresh folder of its own.
    pub(crate) fn stand_in(tag: &str, body: &str) -> (PathBuf, PathBuf) {
        let d = crate::tool_run::tests::fresh_dir(tag);
        let p = d.join("tool.sh");
        std::fs::write(&p, format!("#!/bin/sh\n{body}\n")).unwrap();
        let mut perm = std::fs::metadata(&p).unwrap().permissions();
        std::os::unix::fs::PermissionsExt::set_mode(&mut perm, 0o755);
        std::fs::set_permissions(&p, perm).unwrap();
        (d, p)
    }

    /// A new folder under the system's temporary folder, unique to the
    /// process and the call.
    pub(crate) fn fresh_dir(tag: &str) -> PathBuf {
        crate::tool_run::temp_dir_unique(tag).unwrap()
    }

    fn run_script(p: &Path, limit: Duration) -> Result<ToolRun, RunError> {
        run_limited(&mut Command::new(p), limit)
    }

    #[test]
    fn a_run_inside_its_limit_gives_its_output() {
        let (d, p) = stand_in("tr-ok", "echo out; echo err >&2; sleep 0.2; exit 3");
        let r = run_script(&p, Duration::from_secs(3)).unwrap();
        assert_eq!((r.stdout.trim(), r.stderr.trim(), r.status), ("out", "err", Some(3)));
        std::fs::remove_dir_all(d).ok();
    }

    #[test]
    fn a_run_past_its_limit_is_killed_with_its_children_and_keeps_its_stderr() {
        // The script's sleep is a child of its own holding both pipes: only
        // killing the group ends the run promptly.
        let (d, p) = stand_in("tr-hang", "echo started >&2; sleep 30");
        let t = Instant::now();
        match run_script(&p, Duration::from_millis(300)) {
            Err(RunError::TimedOut { limit, stderr, .. }) => {
                assert_eq!(limit, Duration::from_millis(300));
                assert_eq!(stderr.trim(), "started");
            }
            other => panic!("not a time-out: {other:?}"),
        }
        assert!(t.elapsed() < Duration::from_secs(4), "the run was not ended at its limit: {:?}", t.elapsed());
        std::fs::remove_dir_all(d).ok();
    }

    #[test]
    fn just_inside_and_just_past_the_limit() {
        // Finishes at about 0.3 s: a 1.5 s limit holds it, a 0.1 s one does
        // not.
        let (d, p) = stand_in("tr-edge", "sleep 0.3; echo done");
        assert_eq!(run_script(&p, Duration::from_millis(1500)).unwrap().stdout.trim(), "done");
        assert!(matches!(run_script(&p, Duration::from_millis(100)), Err(RunError::TimedOut { .. })));
        std::fs::remove_dir_all(d).ok();
    }

    #[test]
    fn a_missing_binary_does_not_start() {
        assert!(matches!(run_limited(&mut Command::new("/nonexistent/irsmith-no-tool"), Duration::from_secs(1)), Err(RunError::Start(_))));
    }

    #[test]
    fn the_limits_are_each_tools_fixed_figure() {
        assert_eq!(NGSPICE_LIMIT, Duration::from_secs(700));
        assert_eq!(STA_LIMIT, Duration::from_secs(60));
        assert_eq!(YOSYS_LIMIT, Duration::from_secs(60));
        assert_eq!(limit_text(NGSPICE_LIMIT), "700 s");
        assert_eq!(limit_text(Duration::from_millis(250)), "0.250 s");
        // README states each tool's figure, as the code has it.
        let readme = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("README.md")).unwrap();
        let at = readme.find("### Time limits of the outside tools").expect("README names the limits");
        let section = &readme[at..at + readme[at..].find("\n## ").unwrap_or(readme.len() - at)];
        for (tool, l) in [("ngspice", NGSPICE_LIMIT), ("OpenSTA", STA_LIMIT), ("Yosys", YOSYS_LIMIT)] {
            assert!(section.contains(&format!("{tool}: {}", limit_text(l))), "README gives no '{tool}: {}'", limit_text(l));
        }
    }

    #[test]
    fn temporary_folders_are_unique_and_never_reused() {
        let a = temp_dir_unique("tr-uniq").unwrap();
        let b = temp_dir_unique("tr-uniq").unwrap();
        assert_ne!(a, b);
        assert!(a.starts_with(std::env::temp_dir()) && a.is_dir() && b.is_dir());
        std::fs::remove_dir_all(a).ok();
        std::fs::remove_dir_all(b).ok();
    }
}
