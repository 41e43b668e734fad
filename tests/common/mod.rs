//! Helpers shared by the integration tests that read the committed tree.
use std::path::Path;
use std::process::Command;

/// The files git tracks under `root` (`git ls-files`); none, or git
/// failing, is an error: a scan of no file passes nothing.
pub fn committed_files(root: &Path) -> Result<Vec<String>, String> {
    let out = Command::new("git").args(["ls-files", "-z"]).current_dir(root).output().map_err(|e| format!("cannot run git ls-files: {e}"))?;
    if !out.status.success() {
        return Err(format!("git ls-files failed: {}", String::from_utf8_lossy(&out.stderr)));
    }
    let files: Vec<String> = String::from_utf8_lossy(&out.stdout).split('\0').filter(|f| !f.is_empty()).map(String::from).collect();
    if files.is_empty() {
        return Err("git ls-files lists no file".into());
    }
    Ok(files)
}
