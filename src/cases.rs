use std::path::{Path, PathBuf};

/// A copy of `files` of a case in a folder of its own, for a test to break.
pub fn copy(case: &Path, files: &[&str], name: &str) -> PathBuf {
    let stem = case.file_name().map_or("case".into(), |stem| stem.to_string_lossy().into_owned());
    let folder = std::env::temp_dir().join(format!("azuslope-{stem}-{}", std::process::id())).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    for file in files {
        std::fs::create_dir_all(folder.join(file).parent().unwrap()).unwrap();
        std::fs::copy(case.join(file), folder.join(file)).unwrap();
    }
    folder
}

/// Replaces the first `from` in a file of the copy.
pub fn edit(folder: &Path, file: &str, from: &str, to: &str) {
    let text = std::fs::read_to_string(folder.join(file)).unwrap();
    assert!(text.contains(from), "{file} holds no '{from}'");
    std::fs::write(folder.join(file), text.replacen(from, to, 1)).unwrap();
}
