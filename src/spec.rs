//! Typed specification from specs/*.toml. Every error names the file, the key and the value.

use serde::Deserialize;
use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub cap: String,
    pub vdd_v: f64,
    pub temp_c: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct OtaSpec {
    pub gain_db_min: f64,
    pub gain_margin_db: f64,
    pub pm_deg_min: f64,
    pub ibias_ua: f64,
    pub input_cm_min_v: f64,
    pub input_cm_max_v: f64,
    pub cin_pf: f64,
    pub cf_pf: f64,
}

impl OtaSpec {
    /// The middle of the input common-mode range, where ota_ac biases the OTA (review R3).
    pub fn input_cm_mid_v(&self) -> f64 {
        0.5 * (self.input_cm_min_v + self.input_cm_max_v)
    }
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    #[serde(skip)]
    pub path: PathBuf,
    pub kit: String,
    pub vdd_v: f64,
    pub cload_pf: f64,
    pub tedge_us: f64,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    pub ota: OtaSpec,
}

/// A specification that can't be used, with the file, key and value that make it so.
#[derive(Clone, Debug, PartialEq)]
pub struct SpecError {
    pub file: PathBuf,
    pub key: String,
    pub value: String,
    pub reason: String,
}

impl fmt::Display for SpecError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {} = {}: {}", self.file.display(), self.key, self.value, self.reason)
    }
}

impl std::error::Error for SpecError {}

impl Spec {
    pub fn load(path: &Path) -> Result<Spec, SpecError> {
        let error = |key: &str, value: &str, reason: String| SpecError {
            file: path.to_path_buf(),
            key: key.into(),
            value: value.into(),
            reason,
        };
        let text = std::fs::read_to_string(path).map_err(|e| error("(file)", "", format!("can't read: {e}")))?;
        let mut spec: Spec = toml::from_str(&text).map_err(|e| error("(toml)", "", e.to_string()))?;
        spec.path = path.to_path_buf();
        Ok(spec)
    }
}
