use crate::spec::{Corner, Spec};
use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

/// Phrases of ngspice's output that mean the run went wrong (matched case-sensitively).
pub const ERROR_PHRASES: [&str; 6] = ["Error", "error:", "Timestep too small", "aborted", "interrupted", "Fatal"];

/// The kit's MOS process corners that the hv corner library defines.
pub const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
/// The kit's cap_cmim corners.
pub const CAP_CORNERS: [&str; 3] = ["typ", "wcs", "bcs"];

#[derive(Debug)]
pub enum NgspiceError {
    /// $PDK_ROOT unset, or the kit's ngspice folder absent.
    Kit(String),
    /// Writing the run folder failed.
    Folder { folder: PathBuf, reason: String },
    /// ngspice could not be started.
    Missing(String),
    /// ngspice exited non-zero.
    Exit { folder: PathBuf, code: Option<i32>, tail: String },
    /// A line of the output reports an error.
    Failed { folder: PathBuf, line_no: usize, line: String },
    /// A figure asked for is absent, not a number or printed more than once.
    Figure { folder: PathBuf, name: String, reason: String },
    /// A corner the kit's libraries don't define.
    Corner { corner: String, reason: String },
}

impl fmt::Display for NgspiceError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            NgspiceError::Kit(reason) => write!(f, "kit: {reason}"),
            NgspiceError::Folder { folder, reason } => write!(f, "{}: {reason}", folder.display()),
            NgspiceError::Missing(reason) => write!(f, "ngspice can't be started: {reason}"),
            NgspiceError::Exit { folder, code, tail } => {
                write!(f, "{}: ngspice exited with {:?}; last lines:\n{tail}", folder.display(), code)
            }
            NgspiceError::Failed { folder, line_no, line } => {
                write!(f, "{}: ngspice output line {line_no} reports a failure: {line}", folder.display())
            }
            NgspiceError::Figure { folder, name, reason } => write!(f, "{}: figure {name}: {reason}", folder.display()),
            NgspiceError::Corner { corner, reason } => write!(f, "corner {corner}: {reason}"),
        }
    }
}

impl std::error::Error for NgspiceError {}

/// The `name = value` lines of one run. A value that isn't a finite number, or a name printed more
/// than once, is kept as a reason and fails only when asked for.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub folder: PathBuf,
    values: BTreeMap<String, Result<f64, String>>,
}

impl Figures {
    /// The figure `name`; absent, garbled or printed twice is an error.
    pub fn get(&self, name: &str) -> Result<f64, NgspiceError> {
        let error = |reason: String| NgspiceError::Figure { folder: self.folder.clone(), name: name.into(), reason };
        match self.values.get(name) {
            None => Err(error("not printed by the run".into())),
            Some(Err(reason)) => Err(error(reason.clone())),
            Some(Ok(value)) => Ok(*value),
        }
    }

    /// Every figure name that the run printed (good or not).
    pub fn names(&self) -> Vec<String> {
        self.values.keys().cloned().collect()
    }
}

/// Checks a log for failure lines, then reads every `name = value` line. A name printed twice is
/// refused (kept as an error for that name), never resolved to the first or the last value.
pub fn parse(folder: &Path, log: &str) -> Result<Figures, NgspiceError> {
    for (index, line) in log.lines().enumerate() {
        if ERROR_PHRASES.iter().any(|phrase| line.contains(phrase)) {
            return Err(NgspiceError::Failed { folder: folder.into(), line_no: index + 1, line: line.trim().into() });
        }
    }
    let mut values: BTreeMap<String, Result<f64, String>> = BTreeMap::new();
    let mut texts: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for line in log.lines() {
        let Some((left, right)) = line.split_once('=') else { continue };
        let name = left.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        // meas lines may go on after the value (`targ= ... trig= ...`); the value is the first token.
        let Some(text) = right.split_whitespace().next() else { continue };
        texts.entry(name.to_string()).or_default().push(text.to_string());
    }
    for (name, printed) in texts {
        let value = if printed.len() > 1 {
            Err(format!("printed {} times ({}): ambiguous", printed.len(), printed.join(", ")))
        } else {
            match printed[0].parse::<f64>() {
                Ok(v) if v.is_finite() => Ok(v),
                _ => Err(format!("'{}' is not a finite number", printed[0])),
            }
        };
        values.insert(name, value);
    }
    Ok(Figures { folder: folder.into(), values })
}

/// $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice.
pub fn kit_dir() -> Result<PathBuf, NgspiceError> {
    let root = std::env::var_os("PDK_ROOT").ok_or_else(|| NgspiceError::Kit("PDK_ROOT is not set".into()))?;
    let dir = PathBuf::from(root).join("ihp-sg13g2/libs.tech/ngspice");
    if !dir.is_dir() {
        return Err(NgspiceError::Kit(format!("{} is not a folder", dir.display())));
    }
    Ok(dir)
}

/// The .spiceinit of a run: one thread, the kit's options and every OSDI model of the kit.
pub fn spiceinit() -> Result<String, NgspiceError> {
    let osdi_dir = kit_dir()?.join("osdi");
    let mut files: Vec<PathBuf> = fs::read_dir(&osdi_dir)
        .map_err(|e| NgspiceError::Kit(format!("{}: {e}", osdi_dir.display())))?
        .filter_map(|entry| entry.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "osdi"))
        .collect();
    files.sort();
    if files.is_empty() {
        return Err(NgspiceError::Kit(format!("{}: no .osdi files", osdi_dir.display())));
    }
    let mut text = String::from("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n");
    for file in files {
        text.push_str(&format!("osdi {}\n", file.display()));
    }
    Ok(text)
}

/// Model lines, temperature and the corner's parameters for one corner of the specification.
pub fn header(corner: &Corner, spec: &Spec) -> Result<String, NgspiceError> {
    let bad = |reason: String| NgspiceError::Corner { corner: corner.name.clone(), reason };
    if !PROCESSES.contains(&corner.process.as_str()) {
        return Err(bad(format!("process '{}' is not one of {:?}", corner.process, PROCESSES)));
    }
    if !CAP_CORNERS.contains(&corner.cap.as_str()) {
        return Err(bad(format!("cap corner '{}' is not one of {:?}", corner.cap, CAP_CORNERS)));
    }
    if !crate::spec::RESISTORS.contains(&corner.res.as_str()) {
        return Err(bad(format!("res corner '{}' is not one of {:?}", corner.res, crate::spec::RESISTORS)));
    }
    let models = kit_dir()?.join("models");
    Ok(format!(
        "* corner {name}: mos_{process}, cap_{cap}, res_{res}, {vdd} V, {temp} C\n\
         .lib {models}/cornerMOShv.lib mos_{process}\n\
         .lib {models}/cornerCAP.lib cap_{cap}\n\
         .lib {models}/cornerRES.lib res_{res}\n\
         .temp {temp}\n\
         .param vdd={vdd} cload={cload}p tedge={tedge}u\n",
        name = corner.name,
        process = corner.process,
        cap = corner.cap,
        res = corner.res,
        vdd = corner.vdd_v,
        temp = corner.temp_c,
        models = models.display(),
        cload = spec.cload_pf,
        tedge = spec.tedge_us,
    ))
}

/// A deck with `text` put right after its title line (ngspice reads the first line as the title).
pub fn after_title(deck: &str, text: &str) -> String {
    match deck.split_once('\n') {
        Some((title, rest)) => format!("{title}\n{text}{rest}"),
        None => format!("{deck}\n{text}"),
    }
}

/// Writes .spiceinit and deck.sp into `folder`, runs one ngspice on it and returns its checked output.
pub fn run_log(folder: &Path, deck: &str) -> Result<String, NgspiceError> {
    let folder_error = |e: std::io::Error| NgspiceError::Folder { folder: folder.into(), reason: e.to_string() };
    fs::create_dir_all(folder).map_err(folder_error)?;
    fs::write(folder.join(".spiceinit"), spiceinit()?).map_err(folder_error)?;
    fs::write(folder.join("deck.sp"), deck).map_err(folder_error)?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(folder)
        .env("SPICE_USERINIT_DIR", folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| NgspiceError::Missing(e.to_string()))?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    fs::write(folder.join("ngspice.log"), &log).map_err(folder_error)?;
    // an error line names the cause better than the exit code, so it is looked for first
    parse(folder, &log)?;
    if !output.status.success() {
        let lines: Vec<&str> = log.lines().collect();
        let tail = lines[lines.len().saturating_sub(10)..].join("\n");
        return Err(NgspiceError::Exit { folder: folder.into(), code: output.status.code(), tail });
    }
    Ok(log)
}

/// Runs one ngspice in `folder` on `deck` and returns the figures it printed.
pub fn run(folder: &Path, deck: &str) -> Result<Figures, NgspiceError> {
    let log = run_log(folder, deck)?;
    parse(folder, &log)
}

/// The version word that ngspice prints (e.g. `ngspice-45`).
pub fn version() -> Result<String, NgspiceError> {
    let output = Command::new("ngspice").arg("-v").output().map_err(|e| NgspiceError::Missing(e.to_string()))?;
    let text = String::from_utf8_lossy(&output.stdout);
    text.split_whitespace()
        .find(|word| word.starts_with("ngspice-"))
        .map(str::to_string)
        .ok_or_else(|| NgspiceError::Missing(format!("`ngspice -v` printed no version: {}", text.trim())))
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "\
Circuit: ota_ac
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 201
gain_db             =  7.580012e+01
ugf_hz              =  3.812345e+06
pm_deg = 3.912345e+01
";

    fn folder() -> PathBuf {
        PathBuf::from("run")
    }

    #[test]
    fn reads_meas_and_print_lines() {
        let figures = parse(&folder(), GOOD).unwrap();
        assert_eq!(figures.get("gain_db").unwrap(), 75.80012);
        assert_eq!(figures.get("ugf_hz").unwrap(), 3.812345e6);
        assert_eq!(figures.get("pm_deg").unwrap(), 39.12345);
        // a sentence with '=' in it is not a figure
        assert!(figures.get("TEMP").is_err());
    }

    #[test]
    fn error_line_fails_the_run() {
        for bad in ["Error: measure  ugf_hz  (WHEN) : out of interval", "doAnalyses: TRAN:  Timestep too small", "run simulation(s) aborted", "stderr error: no such vector"] {
            let log = format!("{GOOD}{bad}\n");
            match parse(&folder(), &log) {
                Err(NgspiceError::Failed { line_no, .. }) => assert_eq!(line_no, 7),
                other => panic!("{bad}: expected a failure, got {other:?}"),
            }
        }
    }

    #[test]
    fn missing_figure_fails() {
        let figures = parse(&folder(), GOOD).unwrap();
        let error = figures.get("finite_gain_ppm").unwrap_err().to_string();
        assert!(error.contains("finite_gain_ppm") && error.contains("not printed"), "{error}");
    }

    #[test]
    fn garbled_number_fails() {
        let log = format!("{GOOD}finite_gain_ppm = 1.0x3e+01\nstage_gain_term_ppm = nan\n");
        let figures = parse(&folder(), &log).unwrap();
        assert!(figures.get("finite_gain_ppm").unwrap_err().to_string().contains("not a finite number"));
        assert!(figures.get("stage_gain_term_ppm").unwrap_err().to_string().contains("not a finite number"));
        assert_eq!(figures.get("gain_db").unwrap(), 75.80012);
    }

    #[test]
    fn value_printed_twice_fails() {
        // neither the first nor the last is taken: two prints of one name are refused
        for second in ["gain_db = 6.0e+01", "gain_db = 7.580012e+01"] {
            let log = format!("{GOOD}{second}\n");
            let error = parse(&folder(), &log).unwrap().get("gain_db").unwrap_err().to_string();
            assert!(error.contains("printed 2 times"), "{error}");
        }
    }

    #[test]
    fn title_stays_first() {
        assert_eq!(after_title("t\nR1 a 0 1\n", ".temp 27\n"), "t\n.temp 27\nR1 a 0 1\n");
    }

    fn corner(process: &str, cap: &str) -> Corner {
        Corner { name: "c".into(), process: process.into(), cap: cap.into(), res: "typ".into(), vdd_v: 2.97, temp_c: 27.0 }
    }

    fn spec() -> Spec {
        Spec::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("specs/rampgen.toml")).unwrap()
    }

    #[test]
    fn header_names_the_corner_libraries() {
        let text = header(&corner("fs", "bcs"), &spec()).unwrap();
        assert!(text.contains("cornerMOShv.lib mos_fs\n"), "{text}");
        assert!(text.contains("cornerCAP.lib cap_bcs\n"), "{text}");
        assert!(text.contains("cornerRES.lib res_typ\n"), "{text}");
        assert!(text.contains(".temp 27\n") && text.contains(".param vdd=2.97 cload=5p tedge=20u\n"), "{text}");
        assert!(header(&corner("unknown", "bcs"), &spec()).unwrap_err().to_string().contains("process 'unknown'"));
        assert!(header(&corner("fs", "nocap"), &spec()).unwrap_err().to_string().contains("cap corner 'nocap'"));
    }

    fn folder_for(name: &str) -> PathBuf {
        std::env::temp_dir().join(format!("azuslope-ngspice-test-{}-{name}", std::process::id()))
    }

    #[test]
    fn real_run_reads_a_divider() {
        let deck = "divider\nV1 a 0 3\nR1 a b 1k\nR2 b 0 2k\n.control\nop\nlet v_b = v(b)\nprint v_b\n.endc\n.end\n";
        let folder = folder_for("divider");
        let figures = run(&folder, deck).unwrap();
        assert!((figures.get("v_b").unwrap() - 2.0).abs() < 1e-9);
        assert!(figures.get("v_a").is_err());
        let _ = fs::remove_dir_all(folder);
    }

    #[test]
    fn real_run_with_an_unknown_model_fails() {
        let deck = "bad\nV1 a 0 3\nX1 a 0 nosuchcell\n.control\nop\nprint v(a)\n.endc\n.end\n";
        let folder = folder_for("bad");
        let error = run(&folder, deck).unwrap_err();
        assert!(matches!(error, NgspiceError::Failed { .. }), "{error}");
        assert!(error.to_string().contains("unknown subckt"), "{error}");
        let _ = fs::remove_dir_all(folder);
    }
}
