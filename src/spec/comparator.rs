use super::{check_keys, check_kit, number, positive, text, toml_location, Fault, Kind, SpecError, CAPS, PROCESSES};
use serde::Deserialize;
use std::path::{Path, PathBuf};

/// The value of `block` that marks a comparator specification.
pub const BLOCK: &str = "comparator";

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CmpCorner {
    pub name: String,
    pub process: String,
    pub cap: String,
    pub vdd_v: f64,
    pub temp_c: f64,
    /// The column line's level with the pixel in reset at this corner, where AZ samples it.
    pub column_reset_v: f64,
}

/// VRAMP as the benches drive it: from an ideal ramp through r_bus_ohm onto cbus_pf.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct RampSpec {
    /// VRAMP's level at the start of its rising edge, where AZ samples it.
    pub start_v: f64,
    /// VRAMP's slope over the window at the typical corner.
    pub slope_v_per_us: f64,
    /// The conversion window: 1024 counts of the count clock.
    pub window_us: f64,
    /// VRAMP's rise over the window at the typical corner and its least over the ramp generator's
    /// corners and both ends of IBIAS's tolerance.
    pub window_span_tt_v: f64,
    pub window_span_min_v: f64,
    pub r_bus_ohm: f64,
    pub cbus_pf: f64,
}

/// The column line as the benches drive it: an ideal step through source_kohm (the pixel's source
/// follower) onto cline_pf.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ColumnSpec {
    /// The signal range that Cr/Cc maps onto VRAMP's least window span.
    pub signal_max_v: f64,
    /// The signals of cmp_tran, falls of the column from its reset level after AZ.
    pub signals_v: Vec<f64>,
    pub cline_pf: f64,
    pub source_kohm: f64,
}

/// The benches' sequence.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct TimingSpec {
    /// AZ's high time and its edges.
    pub az_us: f64,
    pub az_edge_ns: f64,
    /// From AZ's fall to the column's step, and from the step to the ramp's start.
    pub az_to_step_us: f64,
    pub step_to_ramp_us: f64,
}

/// The comparator's own choices.
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CmpDesignSpec {
    /// Tail current of the first stage, mirrored 1:1 from the bias diode on VBP.
    pub tail_ua: f64,
    /// Current of the second stage over half the tail current (its NMOS over the mirror load's W/L).
    pub stage2_ratio: f64,
    /// The column's gain Cr/Cc may differ from column to column by at most this, 3 sigma, from the
    /// plates' mismatch (cap_cmim: 1 % over the square root of the area in um2).
    pub gain_mismatch_3sigma_pct: f64,
    /// The offset after AZ that the X switch's extra charge sets, referred to the column: it puts
    /// the first stage firmly on its pre-decision side when the ramp starts with no signal.
    pub offset_target_mv: f64,
    /// Width added to the X switch for the layout's own asymmetry: the drawn cell couples AZ more to
    /// D2 than to D1, which moves the offset against the ramp; found by runs of cmp_offset on the
    /// extracted cell, since the charge equation does not know the wiring.
    pub switch_x_layout_um: f64,
    /// Gate lengths and inversion levels.
    pub tail_l_um: f64,
    pub tail_gm_id: f64,
    pub input_l_um: f64,
    pub input_gm_id: f64,
    pub load_l_um: f64,
    pub stage2_p_l_um: f64,
    /// The second stage's hold capacitor: its switch's charge may move the stage's current by at
    /// most this share.
    pub stage2_hold_step_max: f64,
}

/// The specification's limits, repeated from the locked limits file (a test holds them equal).
#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct CmpLimits {
    pub delay_spread_ns_max: f64,
    pub delay_ns_max: f64,
    pub offset_mv_max: f64,
    pub kickback_uv_max: f64,
    pub current_ua_max: f64,
    pub width_um_max: f64,
    pub area_um2_max: f64,
}

#[derive(Clone, Debug, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ComparatorSpec {
    #[serde(skip)]
    pub path: PathBuf,
    pub block: String,
    pub kit: String,
    #[serde(rename = "corner")]
    pub corners: Vec<CmpCorner>,
    pub ramp: RampSpec,
    pub column: ColumnSpec,
    pub timing: TimingSpec,
    pub design: CmpDesignSpec,
    pub limits: CmpLimits,
}

const CORNER_KEYS: &[(&str, Kind)] = &[
    ("name", Kind::Text),
    ("process", Kind::Text),
    ("cap", Kind::Text),
    ("vdd_v", Kind::Number),
    ("temp_c", Kind::Number),
    ("column_reset_v", Kind::Number),
];
const RAMP_KEYS: &[(&str, Kind)] = &[
    ("start_v", Kind::Number),
    ("slope_v_per_us", Kind::Number),
    ("window_us", Kind::Number),
    ("window_span_tt_v", Kind::Number),
    ("window_span_min_v", Kind::Number),
    ("r_bus_ohm", Kind::Number),
    ("cbus_pf", Kind::Number),
];
const COLUMN_KEYS: &[(&str, Kind)] = &[
    ("signal_max_v", Kind::Number),
    ("signals_v", Kind::Numbers),
    ("cline_pf", Kind::Number),
    ("source_kohm", Kind::Number),
];
const TIMING_KEYS: &[(&str, Kind)] = &[
    ("az_us", Kind::Number),
    ("az_edge_ns", Kind::Number),
    ("az_to_step_us", Kind::Number),
    ("step_to_ramp_us", Kind::Number),
];
const DESIGN_KEYS: &[(&str, Kind)] = &[
    ("tail_ua", Kind::Number),
    ("stage2_ratio", Kind::Number),
    ("gain_mismatch_3sigma_pct", Kind::Number),
    ("offset_target_mv", Kind::Number),
    ("switch_x_layout_um", Kind::Number),
    ("tail_l_um", Kind::Number),
    ("tail_gm_id", Kind::Number),
    ("input_l_um", Kind::Number),
    ("input_gm_id", Kind::Number),
    ("load_l_um", Kind::Number),
    ("stage2_p_l_um", Kind::Number),
    ("stage2_hold_step_max", Kind::Number),
];
const LIMIT_KEYS: &[(&str, Kind)] = &[
    ("delay_spread_ns_max", Kind::Number),
    ("delay_ns_max", Kind::Number),
    ("offset_mv_max", Kind::Number),
    ("kickback_uv_max", Kind::Number),
    ("current_ua_max", Kind::Number),
    ("width_um_max", Kind::Number),
    ("area_um2_max", Kind::Number),
];
const TOP_KEYS: &[(&str, Kind)] = &[
    ("block", Kind::Text),
    ("kit", Kind::Text),
    ("corner", Kind::Tables(CORNER_KEYS)),
    ("ramp", Kind::Table(RAMP_KEYS)),
    ("column", Kind::Table(COLUMN_KEYS)),
    ("timing", Kind::Table(TIMING_KEYS)),
    ("design", Kind::Table(DESIGN_KEYS)),
    ("limits", Kind::Table(LIMIT_KEYS)),
];

/// True when the file's top level says `block = "comparator"`; a file that can't be read or
/// parsed is not a comparator's (its own loader then names the fault).
pub fn is_comparator(path: &Path) -> bool {
    std::fs::read_to_string(path)
        .ok()
        .and_then(|text| text.parse::<toml::Table>().ok())
        .is_some_and(|table| table.get("block").and_then(|b| b.as_str()) == Some(BLOCK))
}

impl ComparatorSpec {
    pub fn load(path: &Path) -> Result<ComparatorSpec, SpecError> {
        let pdk_root = std::env::var_os("PDK_ROOT").filter(|root| !root.is_empty()).map(PathBuf::from);
        ComparatorSpec::load_with_pdk_root(path, pdk_root.as_deref())
    }

    pub fn load_with_pdk_root(path: &Path, pdk_root: Option<&Path>) -> Result<ComparatorSpec, SpecError> {
        let error = |key: &str, value: &str, reason: String| SpecError { file: path.to_path_buf(), key: key.into(), value: value.into(), reason };
        let text = std::fs::read_to_string(path).map_err(|e| error("(file)", "(not read)", format!("can't read: {e}")))?;
        let table: toml::Table = text.parse().map_err(|e: toml::de::Error| {
            let (key, value) = toml_location(&text, e.span());
            error(&key, &value, format!("not valid TOML: {}", e.message().trim()))
        })?;
        check_keys(&table, "", TOP_KEYS).map_err(|(key, value, reason)| error(&key, &value, reason))?;
        let mut spec: ComparatorSpec = table.try_into().map_err(|e: toml::de::Error| error("(toml)", "", e.message().trim().to_string()))?;
        spec.path = path.to_path_buf();
        spec.check_values(pdk_root).map_err(|(key, value, reason)| error(&key, &value, reason))?;
        Ok(spec)
    }

    fn check_values(&self, pdk_root: Option<&Path>) -> Result<(), Fault> {
        if self.block != BLOCK {
            return Err(("block".into(), text(&self.block), format!("must be {}", text(BLOCK))));
        }
        if self.corners.is_empty() {
            return Err(("corner".into(), "[]".into(), "no corners: the specification needs at least one [[corner]]".into()));
        }
        for (index, corner) in self.corners.iter().enumerate() {
            let key = |field: &str| format!("corner[{index}].{field}");
            if let Some(first) = self.corners[..index].iter().position(|c| c.name == corner.name) {
                return Err((key("name"), text(&corner.name), format!("same name as corner[{first}]")));
            }
            if !PROCESSES.contains(&corner.process.as_str()) {
                return Err((key("process"), text(&corner.process), format!("process must be one of {}", PROCESSES.join(" "))));
            }
            if !CAPS.contains(&corner.cap.as_str()) {
                return Err((key("cap"), text(&corner.cap), format!("cap must be one of {}", CAPS.join(" "))));
            }
            positive(&key("vdd_v"), corner.vdd_v)?;
            positive(&key("column_reset_v"), corner.column_reset_v)?;
            if corner.column_reset_v >= corner.vdd_v {
                return Err((key("column_reset_v"), number(corner.column_reset_v), format!("must be below the corner's vdd_v = {}", number(corner.vdd_v))));
            }
            if corner.column_reset_v - self.column.signal_max_v <= 0.0 {
                let reason = format!("the column must stay above VSS at its largest signal, column.signal_max_v = {}", number(self.column.signal_max_v));
                return Err((key("column_reset_v"), number(corner.column_reset_v), reason));
            }
        }
        if self.corners.iter().all(|c| c.process != "tt") {
            return Err(("corner".into(), format!("{} corners", self.corners.len()), "needs a corner of process tt: the ramp's slope and cmp_offset are the typical corner's".into()));
        }
        let r = &self.ramp;
        for (key, value) in [("ramp.start_v", r.start_v), ("ramp.slope_v_per_us", r.slope_v_per_us), ("ramp.window_us", r.window_us),
            ("ramp.window_span_tt_v", r.window_span_tt_v), ("ramp.window_span_min_v", r.window_span_min_v), ("ramp.r_bus_ohm", r.r_bus_ohm), ("ramp.cbus_pf", r.cbus_pf)] {
            positive(key, value)?;
        }
        if r.window_span_min_v > r.window_span_tt_v {
            return Err(("ramp.window_span_min_v".into(), number(r.window_span_min_v), format!("must be at most ramp.window_span_tt_v = {}", number(r.window_span_tt_v))));
        }
        let c = &self.column;
        positive("column.signal_max_v", c.signal_max_v)?;
        positive("column.cline_pf", c.cline_pf)?;
        positive("column.source_kohm", c.source_kohm)?;
        for (index, s) in c.signals_v.iter().enumerate() {
            if !(0.0..=c.signal_max_v).contains(s) {
                return Err((format!("column.signals_v[{index}]"), number(*s), format!("must lie from 0 to column.signal_max_v = {}", number(c.signal_max_v))));
            }
            if index > 0 && *s <= c.signals_v[index - 1] {
                return Err((format!("column.signals_v[{index}]"), number(*s), "the signals must rise".into()));
            }
        }
        if c.signals_v.len() < 2 {
            return Err(("column.signals_v".into(), format!("{:?}", c.signals_v), "needs at least two signals for a spread".into()));
        }
        let t = &self.timing;
        for (key, value) in [("timing.az_us", t.az_us), ("timing.az_edge_ns", t.az_edge_ns), ("timing.az_to_step_us", t.az_to_step_us), ("timing.step_to_ramp_us", t.step_to_ramp_us)] {
            positive(key, value)?;
        }
        let d = &self.design;
        for (key, value) in [("design.tail_ua", d.tail_ua), ("design.stage2_ratio", d.stage2_ratio), ("design.gain_mismatch_3sigma_pct", d.gain_mismatch_3sigma_pct),
            ("design.offset_target_mv", d.offset_target_mv), ("design.tail_l_um", d.tail_l_um), ("design.tail_gm_id", d.tail_gm_id), ("design.input_l_um", d.input_l_um), ("design.input_gm_id", d.input_gm_id),
            ("design.load_l_um", d.load_l_um), ("design.stage2_p_l_um", d.stage2_p_l_um), ("design.stage2_hold_step_max", d.stage2_hold_step_max)] {
            positive(key, value)?;
        }
        let l = &self.limits;
        for (key, value) in [("limits.delay_spread_ns_max", l.delay_spread_ns_max), ("limits.delay_ns_max", l.delay_ns_max), ("limits.offset_mv_max", l.offset_mv_max),
            ("limits.kickback_uv_max", l.kickback_uv_max), ("limits.current_ua_max", l.current_ua_max), ("limits.width_um_max", l.width_um_max), ("limits.area_um2_max", l.area_um2_max)] {
            positive(key, value)?;
        }
        if !(0.0..=1.0).contains(&d.switch_x_layout_um) {
            return Err(("design.switch_x_layout_um".into(), number(d.switch_x_layout_um), "must be from 0 to 1 um".into()));
        }
        if d.offset_target_mv >= l.offset_mv_max {
            return Err(("design.offset_target_mv".into(), number(d.offset_target_mv), format!("must be below limits.offset_mv_max = {}", number(l.offset_mv_max))));
        }
        check_kit(&self.kit, pdk_root)
    }

    /// The typical corner: the ramp's slope is its, and cmp_offset runs at it.
    pub fn typical(&self) -> &CmpCorner {
        self.corners.iter().find(|c| c.process == "tt").expect("checked on load")
    }

    /// Cr/Cc: the column's signal range onto VRAMP's least window span, so that the largest signal
    /// is decided inside the window at every corner of the ramp generator.
    pub fn ratio(&self) -> f64 {
        self.column.signal_max_v / self.ramp.window_span_min_v
    }
}
