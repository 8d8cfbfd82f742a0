use sha2::{Digest, Sha256};
use std::error::Error;
use std::path::Path;

/// The SHA-256 of a file's bytes in lower-case hex.
pub fn sha256_hex(path: &Path) -> Result<String, Box<dyn Error>> {
    let bytes = std::fs::read(path).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(Sha256::digest(&bytes).iter().map(|byte| format!("{byte:02x}")).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn digest_of_a_file_and_a_missing_one() {
        let folder = std::env::temp_dir().join(format!("azuslope-digest-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("abc.txt"), b"abc").unwrap();
        assert_eq!(sha256_hex(&folder.join("abc.txt")).unwrap(), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
        assert!(sha256_hex(&folder.join("none.txt")).unwrap_err().to_string().contains("none.txt"));
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
