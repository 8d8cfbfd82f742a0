pub mod cmp;
pub mod ramp;
pub mod trace;
pub mod wrdata;

use std::fmt;
use std::path::{Path, PathBuf};

/// The environment variable through which signoff gives the corner's supply.
pub const SUPPLY_ENV: &str = "SIGNOFF_VDD";

#[derive(Debug, Clone, PartialEq)]
pub enum MeasureError {
    /// A waveform file is missing, garbled, cut short, or holds too little for a figure.
    File { file: PathBuf, line: Option<usize>, reason: String },
    /// No usable supply voltage (the thresholds of the digital inputs are vdd/2).
    Supply(String),
    /// A bench that `azuslope measure` does not know.
    Bench(String),
}

impl MeasureError {
    pub fn file(file: &Path, line: Option<usize>, reason: impl Into<String>) -> MeasureError {
        MeasureError::File { file: file.to_path_buf(), line, reason: reason.into() }
    }
}

impl fmt::Display for MeasureError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            MeasureError::File { file, line: Some(line), reason } => {
                write!(f, "{}: line {line}: {reason}", file.display())
            }
            MeasureError::File { file, line: None, reason } => write!(f, "{}: {reason}", file.display()),
            MeasureError::Supply(reason) => write!(f, "supply voltage: {reason}"),
            MeasureError::Bench(name) => write!(f, "measure: unknown bench `{name}` (known: ramp, cmp_tran, cmp_offset)"),
        }
    }
}

impl std::error::Error for MeasureError {}

/// The supply voltage: `--vdd` if given, else $SIGNOFF_VDD; neither, or a value that is not a
/// positive number, fails.
pub fn supply_v(flag_v: Option<f64>, env_value: Option<String>) -> Result<f64, MeasureError> {
    let (vdd_v, source) = match (flag_v, env_value) {
        (Some(vdd_v), _) => (vdd_v, "--vdd".to_string()),
        (None, Some(text)) => {
            let vdd_v = text
                .trim()
                .parse::<f64>()
                .map_err(|_| MeasureError::Supply(format!("{SUPPLY_ENV}={text:?} is not a number")))?;
            (vdd_v, format!("{SUPPLY_ENV}={text:?}"))
        }
        (None, None) => {
            return Err(MeasureError::Supply(format!("neither --vdd nor {SUPPLY_ENV} is given")));
        }
    };
    if !(vdd_v.is_finite() && vdd_v > 0.0) {
        return Err(MeasureError::Supply(format!("{source} gives {vdd_v} V, not a positive supply")));
    }
    Ok(vdd_v)
}

/// `azuslope measure BENCH DIR`: the figures of one bench run as `name = value` lines.
pub fn measure(bench: &str, dir: &Path, flag_vdd_v: Option<f64>) -> Result<String, MeasureError> {
    let vdd_v = || supply_v(flag_vdd_v, std::env::var(SUPPLY_ENV).ok());
    match bench {
        "ramp" => Ok(ramp::measure(dir, vdd_v()?)?.to_string()),
        "cmp_tran" => Ok(cmp::measure_tran(dir, vdd_v()?)?.to_string()),
        "cmp_offset" => Ok(cmp::measure_offset(dir, vdd_v()?)?.to_string()),
        other => Err(MeasureError::Bench(other.to_string())),
    }
}

/// A figure as ngspice prints one: 1.005025e+00.
pub fn figure_text(value: f64) -> String {
    let text = format!("{value:.6e}");
    match text.split_once('e') {
        Some((mantissa, exponent)) => {
            let exponent: i32 = exponent.parse().unwrap_or(0);
            let sign = if exponent < 0 { '-' } else { '+' };
            format!("{mantissa}e{sign}{:02}", exponent.abs())
        }
        None => text,
    }
}
