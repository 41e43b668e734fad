//! The job pool: the caller builds the full sorted list of pure jobs; the
//! pool only runs them, one ngspice per worker, each worker in its own run
//! folder, and fills the cache.
use super::cache::{cache_key, Cache};
use super::ngspice::{ngspice_version, run_deck, JobLabel, SimError};
use super::records::Records;
use rayon::prelude::*;
use std::io::Write;
use std::path::PathBuf;
use std::sync::atomic::{AtomicUsize, Ordering};

#[derive(Clone, Debug)]
pub struct Job {
    pub label: JobLabel,
    pub deck: String,
    /// Record names the deck must produce.
    pub expected: Vec<String>,
    /// Files written into the run folder beside the deck (name, text): the
    /// device models the deck includes. Part of the cache key.
    pub staged: Vec<(String, std::sync::Arc<str>)>,
}

pub struct Pool {
    pub workers: usize,
    pub run_root: PathBuf,
    pub cache: Cache,
    pub progress: bool,
}

#[derive(Default, Debug, Clone, Copy)]
pub struct PoolStats {
    pub jobs: usize,
    pub cached: usize,
    pub ran: usize,
    pub failed: usize,
    pub wall_s: f64,
}

impl Pool {
    /// Run all jobs (sorted by label first). Results come back in the sorted
    /// order together with their labels.
    pub fn run(&self, mut jobs: Vec<Job>) -> Result<(Vec<(JobLabel, Result<Records, SimError>)>, PoolStats), String> {
        jobs.sort_by(|a, b| a.label.cmp(&b.label));
        // An unwritable cache fails the run before any job, not once per job.
        self.cache.probe()?;
        let version = ngspice_version()?;
        let t0 = std::time::Instant::now();
        let n = jobs.len();
        let done = AtomicUsize::new(0);
        let cached = AtomicUsize::new(0);
        let ran = AtomicUsize::new(0);
        let failed = AtomicUsize::new(0);
        let pool = rayon::ThreadPoolBuilder::new()
            .num_threads(self.workers.max(1))
            .build()
            .map_err(|e| format!("cannot start the job pool: {e}"))?;
        let results: Vec<(JobLabel, Result<Records, SimError>)> = pool.install(|| {
            // One job per work item: rayon would otherwise run a contiguous
            // run of the sorted list (one cell's points) on one worker, so
            // a costly cell, or the few jobs a cache does not hold, would
            // queue behind each other while the other workers idle.
            jobs.par_iter()
                .with_max_len(1)
                .map(|job| {
                    let key = cache_key(&job.deck, &job.staged, &version);
                    let res = match self.cache.get(&key) {
                        Some(r) if job.expected.iter().all(|e| r.contains_key(e)) => {
                            cached.fetch_add(1, Ordering::Relaxed);
                            Ok(r)
                        }
                        _ => {
                            let w = rayon::current_thread_index().unwrap_or(0);
                            let dir = self.run_root.join(format!("w{w}"));
                            let r = run_deck(&job.label, &job.deck, &job.staged, &dir, &job.expected);
                            ran.fetch_add(1, Ordering::Relaxed);
                            match &r {
                                Ok(recs) => {
                                    if let Err(e) = self.cache.put(&key, &job.label.to_string(), recs) {
                                        eprintln!("warning: cache write failed for {}: {e}", job.label);
                                    }
                                }
                                Err(_) => {
                                    failed.fetch_add(1, Ordering::Relaxed);
                                }
                            }
                            r
                        }
                    };
                    let d = done.fetch_add(1, Ordering::Relaxed) + 1;
                    if self.progress {
                        let mut e = std::io::stderr().lock();
                        let _ = write!(
                            e,
                            "\r[{d}/{n}] cached {} ran {} failed {}  {:.0} s ",
                            cached.load(Ordering::Relaxed),
                            ran.load(Ordering::Relaxed),
                            failed.load(Ordering::Relaxed),
                            t0.elapsed().as_secs_f64()
                        );
                        if d == n {
                            let _ = writeln!(e);
                        }
                    }
                    (job.label.clone(), res)
                })
                .collect()
        });
        let stats = PoolStats {
            jobs: n,
            cached: cached.into_inner(),
            ran: ran.into_inner(),
            failed: failed.into_inner(),
            wall_s: t0.elapsed().as_secs_f64(),
        };
        Ok((results, stats))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A pool whose cache folder cannot be written fails before any job
    /// (the folder sits under a regular file, so this holds for root too).
    #[test]
    fn unwritable_cache_fails_the_run_naming_the_folder() {
        let d = std::env::temp_dir().join(format!("irsmith-pool-test-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(&d).unwrap();
        std::fs::write(d.join("file"), "a regular file").unwrap();
        let cache = d.join("file").join("cache");
        let pool = Pool { workers: 1, run_root: d.join("runs"), cache: Cache::new(&cache), progress: false };
        let e = pool.run(Vec::new()).err().expect("an unwritable cache is an error");
        assert!(e.contains(&cache.display().to_string()) && e.contains("cannot be written"), "{e}");
        assert!(!d.join("runs").exists(), "no job ran");
        let _ = std::fs::remove_dir_all(&d);
    }
}
