//! On-disk result cache. The key hashes the full deck text with the
//! `ngspice -v` output; it is independent of run-time state (run folder,
//! worker, time). Entries are written atomically (temp file, then rename) and
//! carry a checksum of their own content; an entry that fails its own check
//! is removed and the job runs again.
use super::records::Records;
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

/// SHA-256 of some bytes, lowercase hex (cache keys, model and results
/// digests, the model subset's digest).
pub fn sha256_hex(bytes: &[u8]) -> String {
    hex(&Sha256::digest(bytes))
}

/// The cache key of a deck: SHA-256 over the deck text, the name and text
/// of every file staged beside it (the device models), and the simulator's
/// version text.
pub fn cache_key(deck_text: &str, staged: &[(String, std::sync::Arc<str>)], ngspice_version: &str) -> String {
    let mut h = Sha256::new();
    h.update(b"irsmith-cache-v2\0");
    h.update(deck_text.as_bytes());
    for (name, text) in staged {
        h.update(b"\0staged\0");
        h.update(name.as_bytes());
        h.update(b"\0");
        h.update(text.as_bytes());
    }
    h.update(b"\0ngspice-version\0");
    h.update(ngspice_version.as_bytes());
    hex(&h.finalize())
}

#[derive(Serialize, Deserialize)]
struct Entry {
    key: String,
    label: String,
    records: Records,
    check: String,
}

fn records_check(key: &str, records: &Records) -> String {
    let mut h = Sha256::new();
    h.update(key.as_bytes());
    for (k, v) in records {
        h.update(k.as_bytes());
        h.update(b"=");
        h.update(v.to_bits().to_le_bytes());
        h.update(b";");
    }
    hex(&h.finalize())
}

#[derive(Clone, Debug)]
pub struct Cache {
    pub dir: PathBuf,
}

impl Cache {
    pub fn new(dir: impl Into<PathBuf>) -> Cache {
        Cache { dir: dir.into() }
    }

    fn path(&self, key: &str) -> PathBuf {
        self.dir.join(&key[..2]).join(format!("{key}.json"))
    }

    /// A trusted entry, or None. A damaged entry is removed.
    pub fn get(&self, key: &str) -> Option<Records> {
        let p = self.path(key);
        let text = std::fs::read_to_string(&p).ok()?;
        match serde_json::from_str::<Entry>(&text) {
            Ok(e) if e.key == key && !e.records.is_empty() && e.records.values().all(|v| v.is_finite()) && e.check == records_check(key, &e.records) => {
                Some(e.records)
            }
            _ => {
                let _ = std::fs::remove_file(&p);
                None
            }
        }
    }

    pub fn put(&self, key: &str, label: &str, records: &Records) -> std::io::Result<()> {
        let p = self.path(key);
        let dir = p.parent().expect("cache path has a parent");
        std::fs::create_dir_all(dir)?;
        let e = Entry { key: key.to_string(), label: label.to_string(), records: records.clone(), check: records_check(key, records) };
        let text = serde_json::to_string(&e).map_err(std::io::Error::other)?;
        let tmp = dir.join(format!(".{key}.{}.tmp", std::process::id()));
        std::fs::write(&tmp, text)?;
        std::fs::rename(&tmp, &p)
    }

    /// Make sure entries can be stored: create the folder, write a probe
    /// file and rename it into place the way `put` stores an entry, then
    /// remove it. A folder that is read-only, full or under a file fails
    /// here, naming the folder, before any job runs; without this, every
    /// job of a long run would warn once and nothing would be cached.
    pub fn probe(&self) -> Result<(), String> {
        use std::io::Write;
        use std::sync::atomic::{AtomicUsize, Ordering};
        static PROBES: AtomicUsize = AtomicUsize::new(0);
        let fail = |what: &str, e: std::io::Error| format!("the cache folder {} cannot be written ({what}: {e}); give a writable folder with --cache", self.dir.display());
        std::fs::create_dir_all(&self.dir).map_err(|e| fail("cannot create it", e))?;
        // Unique per process and call: other processes may share the folder.
        let n = PROBES.fetch_add(1, Ordering::Relaxed);
        let name = format!(".probe.{}.{n}", std::process::id());
        let tmp = self.dir.join(format!("{name}.tmp"));
        let probe = self.dir.join(&name);
        let write = || -> std::io::Result<()> {
            let mut f = std::fs::File::create(&tmp)?;
            f.write_all(b"irsmith cache probe\n")?;
            // A full disk may only refuse the bytes when they are flushed.
            f.sync_all()
        };
        if let Err(e) = write() {
            let _ = std::fs::remove_file(&tmp);
            return Err(fail("cannot write a file in it", e));
        }
        if let Err(e) = std::fs::rename(&tmp, &probe) {
            let _ = std::fs::remove_file(&tmp);
            return Err(fail("cannot rename a file in it", e));
        }
        std::fs::remove_file(&probe).map_err(|e| fail("cannot remove a file from it", e))
    }

    /// Number of entries (for reports and tests).
    pub fn len(&self) -> usize {
        count_json(&self.dir)
    }

    pub fn is_empty(&self) -> bool {
        self.len() == 0
    }
}

fn count_json(dir: &Path) -> usize {
    let Ok(rd) = std::fs::read_dir(dir) else { return 0 };
    rd.flatten()
        .map(|e| {
            let p = e.path();
            if p.is_dir() {
                count_json(&p)
            } else if p.extension().is_some_and(|x| x == "json") {
                1
            } else {
                0
            }
        })
        .sum()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tmpdir(tag: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("irsmith-cache-test-{tag}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        d
    }

    #[test]
    fn key_covers_deck_text_staged_files_and_version() {
        let m = |t: &str| vec![("models.spice".to_string(), std::sync::Arc::<str>::from(t))];
        let a = cache_key("X0 a b c d nfet w=0.65 l=0.15", &m("vth0=0.5"), "ngspice-45");
        assert_eq!(a, cache_key("X0 a b c d nfet w=0.65 l=0.15", &m("vth0=0.5"), "ngspice-45"));
        assert_ne!(a, cache_key("X0 a b c d nfet w=0.65 l=0.165", &m("vth0=0.5"), "ngspice-45"));
        assert_ne!(a, cache_key("X0 a b c d nfet w=0.65 l=0.15", &m("vth0=0.5"), "ngspice-44"));
        assert_ne!(a, cache_key("X0 a b c d nfet w=0.65 l=0.15", &m("vth0=0.51"), "ngspice-45"));
        assert_ne!(a, cache_key("X0 a b c d nfet w=0.65 l=0.15", &[], "ngspice-45"));
    }

    #[test]
    fn round_trip_and_damaged_entry_is_dropped() {
        let c = Cache::new(tmpdir("rt"));
        let key = cache_key("deck", &[], "v");
        let mut r = Records::new();
        r.insert("a.tf".into(), 1.5e-10);
        c.put(&key, "t", &r).unwrap();
        assert_eq!(c.get(&key), Some(r.clone()));
        // Garble one value: the checksum no longer matches, so it is not trusted.
        let p = c.path(&key);
        let t = std::fs::read_to_string(&p).unwrap().replace("1.5e-10", "2.5e-10");
        std::fs::write(&p, t).unwrap();
        assert_eq!(c.get(&key), None);
        assert!(!p.exists(), "a damaged entry is removed so the job runs again");
        // Truncated file.
        c.put(&key, "t", &r).unwrap();
        let t = std::fs::read_to_string(&p).unwrap();
        std::fs::write(&p, &t[..t.len() / 2]).unwrap();
        assert_eq!(c.get(&key), None);
        let _ = std::fs::remove_dir_all(&c.dir);
    }

    /// A cache folder that cannot be written fails the probe, naming the
    /// folder. Tests may run as root, where a read-only mode does not stop
    /// writes, so the folder is put under a regular file: creating it
    /// fails for every user.
    #[test]
    fn probe_fails_on_a_folder_that_cannot_be_written_and_leaves_nothing() {
        let d = tmpdir("probe");
        std::fs::create_dir_all(&d).unwrap();
        let file = d.join("file");
        std::fs::write(&file, "a regular file").unwrap();
        let bad = Cache::new(file.join("cache"));
        let e = bad.probe().unwrap_err();
        assert!(e.contains(&bad.dir.display().to_string()) && e.contains("cannot be written"), "{e}");
        // A writable folder passes and is left as it was: no probe file stays.
        let good = Cache::new(d.join("cache"));
        good.probe().unwrap();
        good.probe().unwrap();
        assert_eq!(std::fs::read_dir(&good.dir).unwrap().count(), 0, "the probe left a file behind");
        let _ = std::fs::remove_dir_all(&d);
    }

    #[test]
    fn entry_under_another_key_is_not_trusted() {
        let c = Cache::new(tmpdir("mv"));
        let k1 = cache_key("deck1", &[], "v");
        let k2 = cache_key("deck2", &[], "v");
        let mut r = Records::new();
        r.insert("x".into(), 1.0);
        c.put(&k1, "t", &r).unwrap();
        std::fs::create_dir_all(c.path(&k2).parent().unwrap()).unwrap();
        std::fs::copy(c.path(&k1), c.path(&k2)).unwrap();
        assert_eq!(c.get(&k2), None);
        let _ = std::fs::remove_dir_all(&c.dir);
    }
}
