pub mod comparator;

use serde::Deserialize;
use std::fmt;
use std::path::{Path, PathBuf};

/// The only kit that azuslope sizes for.
pub const SUPPORTED_KIT: &str = "ihp-sg13g2";
/// Process corners of cornerMOShv.
pub const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];
/// Capacitor corners of cornerCAP.
pub const CAPS: [&str; 3] = ["typ", "wcs", "bcs"];
/// Resistor corners of cornerRES.
pub const RESISTORS: [&str; 3] = ["typ", "wcs", "bcs"];

fn typical() -> String {
    "typ".into()
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub cap: String,
    /// rppd's corner; typical where the file names none
    #[serde(default = "typical")]
    pub res: String,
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
    /// Output range the buffer must drive: from output_min_v (Vtap) to vdd - output_headroom_v.
    pub output_min_v: f64,
    pub output_headroom_v: f64,
    /// Open-loop gain the OTA keeps over that output range.
    pub output_gain_db_min: f64,
    /// Margin that sizing keeps on the predicted input and output range ends.
    pub range_margin_v: f64,
    /// Slew rate at the output with cload and the feedback network (the reset step at each period start).
    pub slew_v_per_us_min: f64,
    /// VRAMP's measurement windows lie from window_min_v up to window_headroom_v below VDD at
    /// nominal IBIAS at every corner, and the OTA keeps gain_db_min + gain_margin_db at both ends.
    pub window_min_v: f64,
    pub window_headroom_v: f64,
    /// Most that the OTA's error term may move the offset between ramp 1 and ramp 2 across the
    /// window, in LSB of the seir bench's 16-bit model.
    pub offset_trend_lsb_max: f64,
    /// Most open-loop gain with the output sink at the kit's shortest length, at every corner.
    pub sink_short_gain_db_max: f64,
    /// Least phase margin with the stage's own feedback factor CF/(CF + CIN) around the OTA.
    pub pm_stage_deg_min: f64,
}

impl OtaSpec {
    /// The middle of the input common-mode range, where ota_ac biases the OTA: the inputs sit near
    /// the tap in the block, far below mid-supply.
    pub fn input_cm_mid_v(&self) -> f64 {
        0.5 * (self.input_cm_min_v + self.input_cm_max_v)
    }
}

/// The ramp generator's own targets and choices.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct RampgenSpec {
    /// Nominal reference current into IBIAS (its tolerance is ibias_tolerance_pct).
    pub ibias_ua: f64,
    /// Each integrating cap_cmim, CP = CM.
    pub c_int_pf: f64,
    /// I1 = I2, the charge pump's source and sink.
    pub icp_ua: f64,
    /// Current of the rppd offset string.
    pub is_ua: f64,
    /// Tap voltage the reset gives VRAMP.
    pub vtap_v: f64,
    /// Offset between ramp 1 and ramp 2 that the string is sized for, % of FS.
    pub offset_pct: f64,
    /// Reset pulse at the start of each falling Vd edge.
    pub t_rst_us: f64,
    /// Least peak-to-peak Vd over a period (the specification's swing row), at both IBIAS ends.
    pub swing_v_min: f64,
    /// Length of the current mirrors' devices, and their inversion level.
    pub mirror_l_um: f64,
    pub mirror_gm_id: f64,
    /// Current of each reset level's diode (VH and VL), the inversion level of the diodes, and the
    /// most that a period's reset may keep of the level the last period left on VOP and VOM.
    pub reset_ua: f64,
    pub reset_gm_id: f64,
    pub reset_memory_max: f64,
    /// Width of the rppd segments.
    pub rppd_w_um: f64,
    /// The string's foot: an NMOS diode that carries Is, its length and inversion level.
    pub string_diode_l_um: f64,
    pub string_diode_gm_id: f64,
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
    /// Tolerance of the reference current IBIAS from the chip's bias block (an interface figure).
    pub ibias_tolerance_pct: f64,
    #[serde(rename = "corner")]
    pub corners: Vec<Corner>,
    pub ota: OtaSpec,
    pub rampgen: RampgenSpec,
}

/// A specification that can't be used, with the file, key and value that make it so.
#[derive(Clone, Debug, PartialEq)]
pub struct SpecError {
    pub file: PathBuf,
    /// a dotted path, `corner[2].vdd_v` for the third `[[corner]]` (indices from 0 in file order)
    pub key: String,
    /// as TOML writes it (`"nokit"`, `-5.0`)
    pub value: String,
    pub reason: String,
}

impl fmt::Display for SpecError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {} = {}: {}", self.file.display(), self.key, self.value, self.reason)
    }
}

impl std::error::Error for SpecError {}

/// What a key must hold; a table carries the keys of its own.
#[derive(Clone, Copy)]
enum Kind {
    Text,
    /// Text that may be left out
    OptionalText,
    Number,
    /// An array of finite numbers, at least one
    Numbers,
    Table(&'static [(&'static str, Kind)]),
    Tables(&'static [(&'static str, Kind)]),
}

/// Key, value and reason of a fault; `load` adds the file.
type Fault = (String, String, String);

// The keys of each table; they must match the structs above (the good-file test loads every field).
const CORNER_KEYS: &[(&str, Kind)] = &[
    ("name", Kind::Text),
    ("process", Kind::Text),
    ("cap", Kind::Text),
    ("res", Kind::OptionalText),
    ("vdd_v", Kind::Number),
    ("temp_c", Kind::Number),
];
const OTA_KEYS: &[(&str, Kind)] = &[
    ("gain_db_min", Kind::Number),
    ("gain_margin_db", Kind::Number),
    ("pm_deg_min", Kind::Number),
    ("ibias_ua", Kind::Number),
    ("input_cm_min_v", Kind::Number),
    ("input_cm_max_v", Kind::Number),
    ("cin_pf", Kind::Number),
    ("cf_pf", Kind::Number),
    ("output_min_v", Kind::Number),
    ("output_headroom_v", Kind::Number),
    ("output_gain_db_min", Kind::Number),
    ("range_margin_v", Kind::Number),
    ("slew_v_per_us_min", Kind::Number),
    ("window_min_v", Kind::Number),
    ("window_headroom_v", Kind::Number),
    ("offset_trend_lsb_max", Kind::Number),
    ("sink_short_gain_db_max", Kind::Number),
    ("pm_stage_deg_min", Kind::Number),
];
const RAMPGEN_KEYS: &[(&str, Kind)] = &[
    ("ibias_ua", Kind::Number),
    ("c_int_pf", Kind::Number),
    ("icp_ua", Kind::Number),
    ("is_ua", Kind::Number),
    ("vtap_v", Kind::Number),
    ("offset_pct", Kind::Number),
    ("t_rst_us", Kind::Number),
    ("swing_v_min", Kind::Number),
    ("mirror_l_um", Kind::Number),
    ("mirror_gm_id", Kind::Number),
    ("reset_ua", Kind::Number),
    ("reset_gm_id", Kind::Number),
    ("reset_memory_max", Kind::Number),
    ("rppd_w_um", Kind::Number),
    ("string_diode_l_um", Kind::Number),
    ("string_diode_gm_id", Kind::Number),
];
const TOP_KEYS: &[(&str, Kind)] = &[
    ("kit", Kind::Text),
    ("vdd_v", Kind::Number),
    ("cload_pf", Kind::Number),
    ("tedge_us", Kind::Number),
    ("ibias_tolerance_pct", Kind::Number),
    ("corner", Kind::Tables(CORNER_KEYS)),
    ("ota", Kind::Table(OTA_KEYS)),
    ("rampgen", Kind::Table(RAMPGEN_KEYS)),
];

impl Spec {
    /// Load and check a specification; the kit is looked for under $PDK_ROOT.
    pub fn load(path: &Path) -> Result<Spec, SpecError> {
        let pdk_root = std::env::var_os("PDK_ROOT").filter(|root| !root.is_empty()).map(PathBuf::from);
        Spec::load_with_pdk_root(path, pdk_root.as_deref())
    }

    /// As `load`, with the kit folder looked for under `pdk_root` (None: PDK_ROOT is unset).
    pub fn load_with_pdk_root(path: &Path, pdk_root: Option<&Path>) -> Result<Spec, SpecError> {
        let error = |key: &str, value: &str, reason: String| SpecError {
            file: path.to_path_buf(),
            key: key.into(),
            value: value.into(),
            reason,
        };
        let text =
            std::fs::read_to_string(path).map_err(|e| error("(file)", "(not read)", format!("can't read: {e}")))?;
        let table: toml::Table = text.parse().map_err(|e: toml::de::Error| {
            let (key, value) = toml_location(&text, e.span());
            error(&key, &value, format!("not valid TOML: {}", e.message().trim()))
        })?;
        check_keys(&table, "", TOP_KEYS).map_err(|(key, value, reason)| error(&key, &value, reason))?;
        let mut spec: Spec =
            table.try_into().map_err(|e: toml::de::Error| error("(toml)", "", e.message().trim().to_string()))?;
        spec.path = path.to_path_buf();
        spec.check_values(pdk_root).map_err(|(key, value, reason)| error(&key, &value, reason))?;
        Ok(spec)
    }

    /// Every limit on a value, in file order, then the kit (the only check that reads the machine).
    fn check_values(&self, pdk_root: Option<&Path>) -> Result<(), Fault> {
        positive("vdd_v", self.vdd_v)?;
        positive("cload_pf", self.cload_pf)?;
        positive("tedge_us", self.tedge_us)?;
        if self.corners.is_empty() {
            return Err((
                "corner".into(),
                "[]".into(),
                "no corners: the specification needs at least one [[corner]]".into(),
            ));
        }
        for (index, corner) in self.corners.iter().enumerate() {
            let key = |field: &str| format!("corner[{index}].{field}");
            if let Some(first) = self.corners[..index].iter().position(|c| c.name == corner.name) {
                return Err((key("name"), text(&corner.name), format!("same name as corner[{first}]")));
            }
            if !PROCESSES.contains(&corner.process.as_str()) {
                return Err((
                    key("process"),
                    text(&corner.process),
                    format!("process must be one of {}", PROCESSES.join(" ")),
                ));
            }
            if !CAPS.contains(&corner.cap.as_str()) {
                return Err((key("cap"), text(&corner.cap), format!("cap must be one of {}", CAPS.join(" "))));
            }
            if !RESISTORS.contains(&corner.res.as_str()) {
                return Err((key("res"), text(&corner.res), format!("res must be one of {}", RESISTORS.join(" "))));
            }
            positive(&key("vdd_v"), corner.vdd_v)?;
        }
        if !(0.0..100.0).contains(&self.ibias_tolerance_pct) {
            return Err(("ibias_tolerance_pct".into(), number(self.ibias_tolerance_pct), "must be >= 0 and < 100".into()));
        }
        let ota = &self.ota;
        positive("ota.gain_db_min", ota.gain_db_min)?;
        if ota.gain_margin_db < 0.0 {
            return Err(("ota.gain_margin_db".into(), number(ota.gain_margin_db), "must be >= 0".into()));
        }
        if !(0.0..90.0).contains(&ota.pm_deg_min) {
            return Err(("ota.pm_deg_min".into(), number(ota.pm_deg_min), "must be >= 0 and < 90".into()));
        }
        positive("ota.ibias_ua", ota.ibias_ua)?;
        if ota.input_cm_min_v >= ota.input_cm_max_v {
            let reason = format!("must be below ota.input_cm_max_v = {}", number(ota.input_cm_max_v));
            return Err(("ota.input_cm_min_v".into(), number(ota.input_cm_min_v), reason));
        }
        positive("ota.cin_pf", ota.cin_pf)?;
        positive("ota.cf_pf", ota.cf_pf)?;
        if ota.output_min_v < 0.0 {
            return Err(("ota.output_min_v".into(), number(ota.output_min_v), "must be >= 0".into()));
        }
        positive("ota.output_headroom_v", ota.output_headroom_v)?;
        positive("ota.output_gain_db_min", ota.output_gain_db_min)?;
        if ota.range_margin_v < 0.0 {
            return Err(("ota.range_margin_v".into(), number(ota.range_margin_v), "must be >= 0".into()));
        }
        positive("ota.slew_v_per_us_min", ota.slew_v_per_us_min)?;
        positive("ota.window_min_v", ota.window_min_v)?;
        positive("ota.window_headroom_v", ota.window_headroom_v)?;
        positive("ota.offset_trend_lsb_max", ota.offset_trend_lsb_max)?;
        if ota.sink_short_gain_db_max >= ota.gain_db_min {
            let reason = format!("must be below ota.gain_db_min = {}: the output sink at the shortest length must fail the gain row", number(ota.gain_db_min));
            return Err(("ota.sink_short_gain_db_max".into(), number(ota.sink_short_gain_db_max), reason));
        }
        if !(0.0..90.0).contains(&ota.pm_stage_deg_min) {
            return Err(("ota.pm_stage_deg_min".into(), number(ota.pm_stage_deg_min), "must be >= 0 and < 90".into()));
        }
        let r = &self.rampgen;
        for (key, value) in [("rampgen.ibias_ua", r.ibias_ua), ("rampgen.c_int_pf", r.c_int_pf), ("rampgen.icp_ua", r.icp_ua), ("rampgen.is_ua", r.is_ua),
            ("rampgen.vtap_v", r.vtap_v), ("rampgen.offset_pct", r.offset_pct), ("rampgen.t_rst_us", r.t_rst_us), ("rampgen.swing_v_min", r.swing_v_min),
            ("rampgen.mirror_l_um", r.mirror_l_um),
            ("rampgen.mirror_gm_id", r.mirror_gm_id), ("rampgen.reset_ua", r.reset_ua), ("rampgen.reset_gm_id", r.reset_gm_id),
            ("rampgen.reset_memory_max", r.reset_memory_max), ("rampgen.rppd_w_um", r.rppd_w_um),
            ("rampgen.string_diode_l_um", r.string_diode_l_um), ("rampgen.string_diode_gm_id", r.string_diode_gm_id)] {
            positive(key, value)?;
        }
        if r.reset_memory_max >= 1.0 {
            return Err(("rampgen.reset_memory_max".into(), number(r.reset_memory_max), "must be below 1: a reset keeps less than the whole last level".into()));
        }
        if r.t_rst_us >= 0.05 * self.tedge_us {
            let reason = format!("the reset must end before the window opens, 5% of tedge_us = {}", number(0.05 * self.tedge_us));
            return Err(("rampgen.t_rst_us".into(), number(r.t_rst_us), reason));
        }
        check_kit(&self.kit, pdk_root)
    }
}

/// The kit must be a folder under PDK_ROOT, and the supported one.
fn check_kit(kit: &str, pdk_root: Option<&Path>) -> Result<(), Fault> {
    let fail = |reason: String| Err(("kit".to_string(), text(kit), reason));
    let Some(root) = pdk_root else {
        return fail("PDK_ROOT is not set; the kit must be a folder under $PDK_ROOT".into());
    };
    if kit.is_empty() || kit == "." || kit == ".." || kit.contains(['/', '\\']) {
        return fail("must be the name of one folder under $PDK_ROOT".into());
    }
    if !root.join(kit).is_dir() {
        return fail(format!("no folder {}: the kit is not on this machine", root.join(kit).display()));
    }
    if kit != SUPPORTED_KIT {
        return fail(format!("kit is under {} but azuslope supports only {SUPPORTED_KIT}", root.display()));
    }
    Ok(())
}

fn positive(key: &str, value: f64) -> Result<(), Fault> {
    if value > 0.0 { Ok(()) } else { Err((key.into(), number(value), "must be positive".into())) }
}

fn number(value: f64) -> String {
    toml::Value::Float(value).to_string()
}

fn text(value: &str) -> String {
    toml::Value::String(value.into()).to_string()
}

/// Unknown keys first (a misspelt key is also a missing one), then missing keys and types, depth first.
fn check_keys(table: &toml::Table, path: &str, schema: &[(&str, Kind)]) -> Result<(), Fault> {
    let dotted = |key: &str| if path.is_empty() { key.to_string() } else { format!("{path}.{key}") };
    let place = if path.is_empty() { "the top level".to_string() } else { path.to_string() };
    for (key, value) in table {
        if !schema.iter().any(|(known, _)| known == key) {
            let known: Vec<&str> = schema.iter().map(|(known, _)| *known).collect();
            return Err((
                dotted(key),
                value.to_string(),
                format!("unknown key in {place}; known keys: {}", known.join(" ")),
            ));
        }
    }
    for &(key, kind) in schema {
        let Some(value) = table.get(key) else {
            if matches!(kind, Kind::OptionalText) {
                continue;
            }
            return Err((dotted(key), "(missing)".into(), format!("missing key in {place}")));
        };
        let wrong = |expected: &str| {
            Err((dotted(key), value.to_string(), format!("expected {expected}, found {}", value.type_str())))
        };
        match (kind, value) {
            (Kind::Text | Kind::OptionalText, toml::Value::String(_)) | (Kind::Number, toml::Value::Integer(_)) => {}
            (Kind::Number, toml::Value::Float(x)) if x.is_finite() => {}
            (Kind::Number, _) => return wrong("a finite number"),
            (Kind::Numbers, toml::Value::Array(items))
                if !items.is_empty() && items.iter().all(|x| x.as_integer().is_some() || x.as_float().is_some_and(f64::is_finite)) => {}
            (Kind::Numbers, _) => return wrong("a non-empty array of finite numbers"),
            (Kind::Table(keys), toml::Value::Table(inner)) => check_keys(inner, &dotted(key), keys)?,
            (Kind::Tables(keys), toml::Value::Array(items)) => {
                for (index, item) in items.iter().enumerate() {
                    let item_path = format!("{}[{index}]", dotted(key));
                    match item {
                        toml::Value::Table(inner) => check_keys(inner, &item_path, keys)?,
                        other => {
                            return Err((
                                item_path,
                                other.to_string(),
                                format!("expected a table, found {}", other.type_str()),
                            ));
                        }
                    }
                }
            }
            (Kind::Text | Kind::OptionalText, _) => return wrong("a string"),
            (Kind::Table(_), _) => return wrong("a table"),
            (Kind::Tables(_), _) => return wrong(&format!("an array of tables ([[{key}]])")),
        }
    }
    Ok(())
}

/// Key and value for garbled TOML: `line L, column C` and the text of that line, or `(toml)` without a span.
fn toml_location(text: &str, span: Option<std::ops::Range<usize>>) -> (String, String) {
    let Some(span) = span else { return ("(toml)".into(), String::new()) };
    let mut start = span.start.min(text.len());
    while !text.is_char_boundary(start) {
        start -= 1;
    }
    let line_start = text[..start].rfind('\n').map_or(0, |i| i + 1);
    let line_end = text[start..].find('\n').map_or(text.len(), |i| start + i);
    let line = text[..start].matches('\n').count() + 1;
    let column = text[line_start..start].chars().count() + 1;
    (format!("line {line}, column {column}"), text[line_start..line_end].trim().to_string())
}
