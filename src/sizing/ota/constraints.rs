use super::equations::{CornerPrediction, Operating};
use crate::spec::{Corner, Spec, SpecError};

/// One constraint of the specification on a predicted figure; margin >= 0 when met, in the figure's unit.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Constraint {
    pub name: &'static str,
    pub value: f64,
    pub limit: f64,
    pub margin: f64,
}

/// The specification's constraints on the predicted figures of one corner (`corner` is the one of `pred`).
pub fn constraints(pred: &CornerPrediction, spec: &Spec, corner: &Corner) -> Vec<Constraint> {
    debug_assert_eq!(pred.corner, corner.name);
    let ota = &spec.ota;
    let mut list = vec![
        at_least("gain", pred.gain_db, ota.gain_db_min + ota.gain_margin_db),
        at_least("pm", pred.pm_deg, ota.pm_deg_min),
        at_most("icmr_min", pred.icmr_min_v, ota.input_cm_min_v),
        at_least("icmr_max", pred.icmr_max_v, ota.input_cm_max_v),
        at_most("out_min", pred.out_min_v, ota.output_min_v),
        at_least("out_max", pred.out_max_v, corner.vdd_v - ota.output_headroom_v),
        at_least("slew", pred.slew_v_per_us, ota.slew_v_per_us_min),
        at_least("pm_stage", pred.pm_stage_deg, ota.pm_stage_deg_min),
    ];
    list.extend(plate_free(pred.gain_window_lo_db, pred.gain_window_hi_db, pred.sink_short_gain_db, pred.offset_trend_lsb, spec));
    list
}

fn at_least(name: &'static str, value: f64, limit: f64) -> Constraint {
    Constraint { name, value, limit, margin: value - limit }
}

fn at_most(name: &'static str, value: f64, limit: f64) -> Constraint {
    Constraint { name, value, limit, margin: limit - value }
}

/// The constraints that do not depend on the Miller plate, in constraints()'s order: the gain with
/// OUT at both ends of the window, the gain with the output sink at its shortest and the size of
/// the offset's trend. The search judges them before it looks for a plate.
pub(super) fn plate_free(gain_window_lo_db: f64, gain_window_hi_db: f64, sink_short_gain_db: f64, offset_trend_lsb: f64, spec: &Spec) -> [Constraint; 4] {
    let ota = &spec.ota;
    [
        at_least("gain_window_lo", gain_window_lo_db, ota.gain_db_min + ota.gain_margin_db),
        at_least("gain_window_hi", gain_window_hi_db, ota.gain_db_min + ota.gain_margin_db),
        at_most("sink_short", sink_short_gain_db, ota.sink_short_gain_db_max),
        at_most("offset_trend", offset_trend_lsb.abs(), ota.offset_trend_lsb_max),
    ]
}

/// A constraint's margin relative to its limit's magnitude (a zero limit counts as 1 of its unit).
pub(super) fn relative(c: &Constraint) -> f64 {
    c.margin / if c.limit.abs() > 0.0 { c.limit.abs() } else { 1.0 }
}

/// The margin that sizing keeps on a constraint beyond the specification's limit (gain's is in its limit).
pub(super) fn sizing_margin(c: &Constraint, spec: &Spec) -> f64 {
    match c.name {
        "icmr_min" | "icmr_max" | "out_min" | "out_max" => spec.ota.range_margin_v,
        _ => 0.0,
    }
}

/// A constraint as its limit reads, and the unit of its figure.
pub(super) fn describe(name: &'static str) -> (&'static str, &'static str) {
    match name {
        "gain" => ("gain >= gain_db_min + gain_margin_db", "dB"),
        "pm" => ("pm >= pm_deg_min", "deg"),
        "icmr_min" => ("icmr_min <= input_cm_min_v", "V"),
        "icmr_max" => ("icmr_max >= input_cm_max_v", "V"),
        "out_min" => ("out_min <= output_min_v", "V"),
        "out_max" => ("out_max >= vdd - output_headroom_v", "V"),
        "slew" => ("slew >= slew_v_per_us_min", "V/us"),
        "pm_stage" => ("pm_stage >= pm_stage_deg_min (at the feedback factor CF/(CF + CIN))", "deg"),
        "gain_window_lo" => ("gain_window_lo >= gain_db_min + gain_margin_db (OUT at window_min_v)", "dB"),
        "gain_window_hi" => ("gain_window_hi >= gain_db_min + gain_margin_db (OUT at vdd - window_headroom_v)", "dB"),
        "sink_short" => ("sink_short <= sink_short_gain_db_max (the gain with the output sink at its shortest)", "dB"),
        "offset_trend" => ("offset_trend <= offset_trend_lsb_max (its size)", "LSB"),
        _ => (name, ""),
    }
}

/// The specification's key that sets a constraint's limit, and its value there.
pub(super) fn spec_key(name: &str, spec: &Spec) -> (&'static str, f64) {
    let ota = &spec.ota;
    match name {
        "pm" => ("ota.pm_deg_min", ota.pm_deg_min),
        "icmr_min" => ("ota.input_cm_min_v", ota.input_cm_min_v),
        "icmr_max" => ("ota.input_cm_max_v", ota.input_cm_max_v),
        "out_min" => ("ota.output_min_v", ota.output_min_v),
        "out_max" => ("ota.output_headroom_v", ota.output_headroom_v),
        "slew" => ("ota.slew_v_per_us_min", ota.slew_v_per_us_min),
        "pm_stage" => ("ota.pm_stage_deg_min", ota.pm_stage_deg_min),
        "gain_window_lo" => ("ota.window_min_v", ota.window_min_v),
        "gain_window_hi" => ("ota.window_headroom_v", ota.window_headroom_v),
        "sink_short" => ("ota.sink_short_gain_db_max", ota.sink_short_gain_db_max),
        "offset_trend" => ("ota.offset_trend_lsb_max", ota.offset_trend_lsb_max),
        _ => ("ota.gain_db_min", ota.gain_db_min),
    }
}

fn all_finite(corner: &str, figures: &[(&str, f64)]) -> Result<(), String> {
    match figures.iter().find(|(_, value)| !value.is_finite()) {
        Some((name, value)) => Err(format!("corner {corner}: predicted {name} is {value}")),
        None => Ok(()),
    }
}

/// The operating point's gains at `corner`, each a finite number, or an error naming the corner.
pub(super) fn finite_gains(op: &Operating, corner: &str) -> Result<(), String> {
    all_finite(corner, &[("gain_db", op.gain_db), ("stage1_db", op.stage1_db), ("stage2_db", op.stage2_db)])
}

/// Every predicted figure of one corner a finite number, or an error naming the corner and the figure.
pub fn finite_figures(pred: &CornerPrediction) -> Result<(), String> {
    finite_gains(&pred.operating, &pred.corner)?;
    all_finite(
        &pred.corner,
        &[
            ("gain_db", pred.gain_db),
            ("ugf_hz", pred.ugf_hz),
            ("pm_deg", pred.pm_deg),
            ("icmr_min_v", pred.icmr_min_v),
            ("icmr_max_v", pred.icmr_max_v),
            ("out_min_v", pred.out_min_v),
            ("out_max_v", pred.out_max_v),
            ("slew_rise_v_per_us", pred.slew_rise_v_per_us),
            ("slew_fall_v_per_us", pred.slew_fall_v_per_us),
            ("slew_v_per_us", pred.slew_v_per_us),
            ("pm_stage_deg", pred.pm_stage_deg),
            ("gain_window_lo_db", pred.gain_window_lo_db),
            ("gain_window_hi_db", pred.gain_window_hi_db),
            ("sink_short_gain_db", pred.sink_short_gain_db),
            ("offset_trend_lsb", pred.offset_trend_lsb),
        ],
    )
}

/// Of constraints() at every corner of the specification, each less its sizing margin, the one with
/// the least margin relative to its limit (the first of equal ones): (constraint, corner). A corner
/// with no prediction or with two, a prediction of a corner the specification does not hold and a
/// figure or margin that is not a finite number are errors naming the corner.
pub fn least_margin(corners: &[CornerPrediction], spec: &Spec) -> Result<(Constraint, String), String> {
    if let Some(stray) = corners.iter().find(|c| !spec.corners.iter().any(|k| k.name == c.corner)) {
        return Err(format!("corner {}: not in the specification", stray.corner));
    }
    let mut least: Option<(Constraint, String)> = None;
    for corner in &spec.corners {
        let pred = match corners.iter().filter(|c| c.corner == corner.name).collect::<Vec<_>>()[..] {
            [one] => one,
            [] => return Err(format!("corner {}: no prediction", corner.name)),
            ref more => return Err(format!("corner {}: {} predictions", corner.name, more.len())),
        };
        finite_figures(pred)?;
        for c in constraints(pred, spec, corner) {
            let c = Constraint { margin: c.margin - sizing_margin(&c, spec), ..c };
            if !c.margin.is_finite() {
                return Err(format!("corner {}: {} margin is {} (limit {})", corner.name, c.name, c.margin, c.limit));
            }
            // relative to the limit, so that dB, V and V/us compare
            if least.as_ref().is_none_or(|l| relative(&c).total_cmp(&relative(&l.0)).is_lt()) {
                least = Some((c, corner.name.clone()));
            }
        }
    }
    least.ok_or_else(|| "no corner to judge".to_string())
}

/// Judges a sized design as the search judges each choice: every constraint at every corner of the
/// specification, less its sizing margin. A negative margin is an error on the constraint's key that
/// names the constraint, the corner, the predicted value and the limit; a figure that is not a
/// finite number or a corner without a prediction fails too.
pub fn judge_design(corners: &[CornerPrediction], spec: &Spec) -> Result<(), SpecError> {
    let error = |key: &str, value: f64, reason: String| SpecError { file: spec.path.clone(), key: key.into(), value: format!("{value}"), reason };
    let (c, corner) = least_margin(corners, spec).map_err(|e| error("ota.ibias_ua", spec.ota.ibias_ua, format!("the sized design can't be judged: {e}")))?;
    if c.margin >= 0.0 {
        return Ok(());
    }
    let (name, unit) = describe(c.name);
    let (key, value) = spec_key(c.name, spec);
    let kept = sizing_margin(&c, spec);
    Err(error(
        key,
        value,
        format!(
            "binding constraint: {name}. The sized design misses it at {corner}: predicted {:.3} {unit} against the limit {:.3} {unit}, a margin of {:.3} {unit} where sizing keeps {kept} {unit}",
            c.value,
            c.limit,
            c.margin + kept
        ),
    ))
}

/// The binding constraint: of constraints() at every corner, the one with the least margin relative
/// to its limit's magnitude: (constraint, corner, margin as text). A margin that is not a number, a
/// corner the specification does not hold or no corner at all is returned in its place, never skipped.
pub fn binding(corners: &[CornerPrediction], spec: &Spec) -> (String, String, String) {
    let mut least: Option<(f64, String, String, String)> = None;
    for c in corners {
        let Some(corner) = spec.corners.iter().find(|k| k.name == c.corner) else {
            return (format!("none: corner {} is not in the specification", c.corner), c.corner.clone(), "unknown".into());
        };
        for k in constraints(c, spec, corner) {
            let relative = k.margin / k.limit.abs().max(1e-12);
            let (name, unit) = describe(k.name);
            let (relative, text) = if relative.is_nan() {
                (f64::NEG_INFINITY, format!("not a number ({} = {})", k.name, k.value))
            } else {
                let digits = if unit == "V" { 3 } else { 2 };
                (relative, format!("{:.digits$} {unit} ({:.1}%)", k.margin, 100.0 * relative))
            };
            if least.as_ref().is_none_or(|l| relative < l.0) {
                least = Some((relative, name.to_string(), c.corner.clone(), text));
            }
        }
    }
    least.map(|(_, n, c, m)| (n, c, m)).unwrap_or_else(|| ("none: no predicted corner".into(), String::new(), String::new()))
}

#[cfg(test)]
mod tests {
    use super::super::committed_design;
    use super::super::equations::{predict, tables_for, trend_windows};
    use super::*;

    fn spec() -> Spec {
        Spec::load(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("specs/rampgen.toml")).unwrap()
    }

    /// A prediction with every figure 0.01 (in its unit) inside its limit at `corner`, or outside when `past`.
    fn edge_prediction(spec: &Spec, corner: &Corner, past: bool) -> CornerPrediction {
        let d = if past { -0.01 } else { 0.01 };
        let ota = &spec.ota;
        CornerPrediction {
            corner: corner.name.clone(),
            gain_db: ota.gain_db_min + ota.gain_margin_db + d,
            pm_deg: ota.pm_deg_min + d,
            icmr_min_v: ota.input_cm_min_v - d,
            icmr_max_v: ota.input_cm_max_v + d,
            out_min_v: ota.output_min_v - d,
            out_max_v: corner.vdd_v - ota.output_headroom_v + d,
            slew_v_per_us: ota.slew_v_per_us_min + d,
            pm_stage_deg: ota.pm_stage_deg_min + d,
            gain_window_lo_db: ota.gain_db_min + ota.gain_margin_db + d,
            gain_window_hi_db: ota.gain_db_min + ota.gain_margin_db + d,
            sink_short_gain_db: ota.sink_short_gain_db_max - d,
            offset_trend_lsb: ota.offset_trend_lsb_max - d,
            ..Default::default()
        }
    }

    #[test]
    fn constraints_just_inside_and_just_past_each_limit() {
        let spec = spec();
        // the 2.97 V corner: out_max's limit is 2.97 V - output_headroom_v
        let corner = spec.corners.iter().find(|c| c.name == "ss_wcs_lo").unwrap();
        let names = ["gain", "pm", "icmr_min", "icmr_max", "out_min", "out_max", "slew", "pm_stage", "gain_window_lo", "gain_window_hi", "sink_short", "offset_trend"];
        let o = &spec.ota;
        let gain = o.gain_db_min + o.gain_margin_db;
        let limits = [gain, o.pm_deg_min, o.input_cm_min_v, o.input_cm_max_v, o.output_min_v, 2.97 - o.output_headroom_v, o.slew_v_per_us_min, o.pm_stage_deg_min, gain, gain, o.sink_short_gain_db_max, o.offset_trend_lsb_max];
        for past in [false, true] {
            let list = constraints(&edge_prediction(&spec, corner, past), &spec, corner);
            assert_eq!(list.iter().map(|c| c.name).collect::<Vec<_>>(), names);
            for (c, limit) in list.iter().zip(limits) {
                assert!((c.limit - limit).abs() < 1e-12, "{c:?}");
                let expected = if past { -0.01 } else { 0.01 };
                assert!((c.margin - expected).abs() < 1e-9, "{c:?} past={past}");
            }
        }
    }

    #[test]
    fn offset_trend_is_judged_by_its_size_in_both_signs() {
        let spec = spec();
        let corner = &spec.corners[0];
        let limit = spec.ota.offset_trend_lsb_max;
        for (trend, met) in [(limit - 1e-4, true), (-(limit - 1e-4), true), (limit + 1e-4, false), (-(limit + 1e-4), false)] {
            let pred = CornerPrediction { offset_trend_lsb: trend, ..edge_prediction(&spec, corner, false) };
            let c = constraints(&pred, &spec, corner).into_iter().find(|c| c.name == "offset_trend").unwrap();
            assert_eq!(c.margin >= 0.0, met, "{trend}: {c:?}");
        }
    }

    #[test]
    fn margin_sign_is_positive_when_good() {
        let spec = spec();
        let corner = &spec.corners[0];
        let good = CornerPrediction {
            corner: corner.name.clone(),
            gain_db: 80.0,
            pm_deg: 50.0,
            icmr_min_v: 0.0,
            icmr_max_v: 2.0,
            out_min_v: 0.1,
            out_max_v: 3.2,
            slew_v_per_us: 10.0,
            pm_stage_deg: 60.0,
            gain_window_lo_db: 78.0,
            gain_window_hi_db: 77.0,
            sink_short_gain_db: 60.0,
            offset_trend_lsb: -0.001,
            ..Default::default()
        };
        let margins: Vec<f64> = constraints(&good, &spec, corner).iter().map(|c| c.margin).collect();
        // each margin is value - limit for a lower limit and limit - value for an upper one
        let o = &spec.ota;
        let expected = [
            80.0 - (o.gain_db_min + o.gain_margin_db),
            50.0 - o.pm_deg_min,
            o.input_cm_min_v - 0.0,
            2.0 - o.input_cm_max_v,
            o.output_min_v - 0.1,
            3.2 - (corner.vdd_v - o.output_headroom_v),
            10.0 - o.slew_v_per_us_min,
            60.0 - o.pm_stage_deg_min,
            78.0 - (o.gain_db_min + o.gain_margin_db),
            77.0 - (o.gain_db_min + o.gain_margin_db),
            o.sink_short_gain_db_max - 60.0,
            o.offset_trend_lsb_max - 0.001,
        ];
        assert_eq!(margins.len(), expected.len());
        for (m, e) in margins.iter().zip(expected) {
            assert!((m - e).abs() < 1e-9, "{margins:?}");
        }
        // each figure moved to the bad side turns its margin negative
        let bad = CornerPrediction {
            gain_db: 60.0,
            pm_deg: 20.0,
            icmr_min_v: 0.5,
            icmr_max_v: 1.0,
            out_min_v: 0.4,
            out_max_v: 3.0,
            slew_v_per_us: 1.0,
            pm_stage_deg: 30.0,
            gain_window_lo_db: 65.0,
            gain_window_hi_db: 65.0,
            sink_short_gain_db: 66.0,
            offset_trend_lsb: -0.05,
            ..good
        };
        assert!(constraints(&bad, &spec, corner).iter().all(|c| c.margin < 0.0));
    }

    /// Limits of constraints() in their order, and a prediction whose margin over each is
    /// `relative` x |limit| (negative: past the limit).
    fn at_relative(spec: &Spec, corner: &Corner, relative: [f64; 12]) -> CornerPrediction {
        let o = &spec.ota;
        let gain = o.gain_db_min + o.gain_margin_db;
        let l = [gain, o.pm_deg_min, o.input_cm_min_v, o.input_cm_max_v, o.output_min_v, corner.vdd_v - o.output_headroom_v, o.slew_v_per_us_min, o.pm_stage_deg_min, gain, gain, o.sink_short_gain_db_max, o.offset_trend_lsb_max];
        let up = |k: usize| l[k] + relative[k] * l[k].abs();
        let down = |k: usize| l[k] - relative[k] * l[k].abs();
        CornerPrediction {
            corner: corner.name.clone(),
            gain_db: up(0),
            pm_deg: up(1),
            icmr_min_v: down(2),
            icmr_max_v: up(3),
            out_min_v: down(4),
            out_max_v: up(5),
            slew_v_per_us: up(6),
            pm_stage_deg: up(7),
            gain_window_lo_db: up(8),
            gain_window_hi_db: up(9),
            sink_short_gain_db: down(10),
            offset_trend_lsb: down(11),
            ..Default::default()
        }
    }

    #[test]
    fn binding_is_each_constraint_when_it_is_the_least() {
        let spec = spec();
        let corner = &spec.corners[1];
        let names = ["gain", "pm", "icmr_min", "icmr_max", "out_min", "out_max", "slew", "pm_stage", "gain_window_lo", "gain_window_hi", "sink_short", "offset_trend"];
        for (k, name) in names.iter().enumerate() {
            for (relative, percent) in [(0.1, "(10.0%)"), (-0.001, "(-0.1%)")] {
                let mut r = [0.5; 12];
                r[k] = relative;
                let (binds, at, margin) = binding(&[at_relative(&spec, corner, r)], &spec);
                assert!(binds.starts_with(&format!("{name} ")), "{k}: {binds}");
                assert_eq!(at, corner.name);
                assert!(margin.ends_with(percent), "{name}: {margin}");
            }
        }
    }

    #[test]
    fn binding_takes_the_least_relative_margin_in_both_orders() {
        let spec = spec();
        let (a, b) = (&spec.corners[0], &spec.corners[1]);
        // gain 2% over its limit at a, out_min 3% under its limit at b: gain binds, though its margin in dB is the larger number
        let mut ra = [0.5; 12];
        ra[0] = 0.02;
        let mut rb = [0.5; 12];
        rb[4] = 0.03;
        let (pa, pb) = (at_relative(&spec, a, ra), at_relative(&spec, b, rb));
        for list in [[pa.clone(), pb.clone()], [pb.clone(), pa.clone()]] {
            let (name, corner, margin) = binding(&list, &spec);
            assert_eq!((name.as_str(), corner.as_str()), ("gain >= gain_db_min + gain_margin_db", a.name.as_str()), "{margin}");
            assert_eq!(margin, "1.44 dB (2.0%)");
        }
        // out_min 1% at b: now out_min binds, in either order
        rb[4] = 0.01;
        let pb = at_relative(&spec, b, rb);
        for list in [[pa.clone(), pb.clone()], [pb.clone(), pa.clone()]] {
            let (name, corner, margin) = binding(&list, &spec);
            assert_eq!((name.as_str(), corner.as_str(), margin.as_str()), ("out_min <= output_min_v", b.name.as_str(), "0.003 V (1.0%)"));
        }
    }

    #[test]
    fn binding_names_what_it_cannot_judge() {
        let spec = spec();
        let corner = &spec.corners[0];
        assert_eq!(binding(&[], &spec).0, "none: no predicted corner");
        let mut stray = at_relative(&spec, corner, [0.5; 12]);
        stray.corner = "unlisted".into();
        let (name, at, margin) = binding(&[at_relative(&spec, corner, [0.5; 12]), stray], &spec);
        assert!(name.contains("unlisted is not in the specification") && at == "unlisted" && margin == "unknown", "{name}");
        // a figure that is not a number binds, ahead of one past its limit
        let mut garbled = at_relative(&spec, corner, [-0.2; 12]);
        garbled.slew_v_per_us = f64::NAN;
        let (name, _, margin) = binding(&[garbled], &spec);
        assert!(name.starts_with("slew ") && margin.starts_with("not a number"), "{name} {margin}");
    }

    fn every_corner(spec: &Spec, relative: [f64; 12]) -> Vec<CornerPrediction> {
        spec.corners.iter().map(|c| at_relative(spec, c, relative)).collect()
    }

    #[test]
    fn least_margin_just_inside_and_just_past_each_limit() {
        let spec = spec();
        let last = spec.corners.last().unwrap();
        let names = ["gain", "pm", "icmr_min", "icmr_max", "out_min", "out_max", "slew", "pm_stage", "gain_window_lo", "gain_window_hi", "sink_short", "offset_trend"];
        for (k, name) in names.iter().enumerate() {
            let limit = constraints(&at_relative(&spec, last, [0.5; 12]), &spec, last)[k].limit;
            // the search keeps range_margin_v beyond the limit on the range ends
            let kept = if (2..=5).contains(&k) { spec.ota.range_margin_v } else { 0.0 };
            for expected in [0.001, -0.001] {
                let mut r = [0.5; 12];
                r[k] = (kept + expected) / limit.abs();
                let mut list = every_corner(&spec, [0.5; 12]);
                *list.last_mut().unwrap() = at_relative(&spec, last, r);
                let (c, corner) = least_margin(&list, &spec).unwrap();
                assert_eq!((c.name, corner.as_str()), (*name, last.name.as_str()));
                assert!((c.margin - expected).abs() < 1e-9, "{name}: {c:?}");
            }
        }
    }

    #[test]
    fn least_margin_takes_the_least_relative_margin_in_both_orders() {
        let spec = spec();
        let (first, last) = (0, spec.corners.len() - 1);
        // slew 1% over its limit at one corner and 2% at the other, either way round and in either list order
        for (small, large) in [(first, last), (last, first)] {
            let mut list = every_corner(&spec, [0.5; 12]);
            let mut r = [0.5; 12];
            r[6] = 0.01;
            list[small] = at_relative(&spec, &spec.corners[small], r);
            r[6] = 0.02;
            list[large] = at_relative(&spec, &spec.corners[large], r);
            for list in [list.clone(), list.into_iter().rev().collect()] {
                let (c, corner) = least_margin(&list, &spec).unwrap();
                assert_eq!((c.name, corner.as_str()), ("slew", spec.corners[small].name.as_str()));
                assert!((c.margin - 0.01 * spec.ota.slew_v_per_us_min).abs() < 1e-9, "{c:?}");
            }
        }
    }

    #[test]
    fn least_margin_refuses_a_nan_at_the_first_and_the_last_corner() {
        let spec = spec();
        let spoils: [fn(&mut CornerPrediction); 5] = [
            |p| p.pm_deg = f64::NAN,
            |p| p.ugf_hz = f64::NAN,
            |p| p.icmr_min_v = f64::INFINITY,
            |p| p.slew_fall_v_per_us = f64::NAN,
            |p| p.operating.stage1_db = f64::NAN,
        ];
        for at in [0, spec.corners.len() - 1] {
            for spoil in spoils {
                let mut list = every_corner(&spec, [0.5; 12]);
                spoil(&mut list[at]);
                let e = least_margin(&list, &spec).unwrap_err();
                assert!(e.starts_with(&format!("corner {}: predicted", spec.corners[at].name)), "{e}");
            }
        }
    }

    #[test]
    fn least_margin_refuses_missing_stray_and_doubled_corners() {
        let spec = spec();
        let list = every_corner(&spec, [0.5; 12]);
        assert!(least_margin(&list, &spec).is_ok());
        let e = least_margin(&list[1..], &spec).unwrap_err();
        assert!(e.contains(&spec.corners[0].name) && e.contains("no prediction"), "{e}");
        let mut stray = list.clone();
        stray.push(CornerPrediction { corner: "unlisted".into(), ..list[0].clone() });
        assert!(least_margin(&stray, &spec).unwrap_err().contains("unlisted"));
        let mut doubled = list.clone();
        doubled.push(list[2].clone());
        assert!(least_margin(&doubled, &spec).unwrap_err().contains("2 predictions"));
        // a limit that is not a number
        let mut garbled = spec.clone();
        garbled.ota.pm_deg_min = f64::NAN;
        assert!(least_margin(&list, &garbled).unwrap_err().contains("pm margin is NaN"));
        assert!(least_margin(&[], &Spec { corners: Vec::new(), ..spec }).is_err());
    }

    #[test]
    fn judge_design_refuses_a_pm_limit_just_past_the_committed_design() {
        let spec = spec();
        let tables = tables_for(&spec).unwrap();
        let corners = predict(&committed_design(&spec), &spec, &tables, &trend_windows(&spec, &tables).unwrap()).unwrap();
        assert_eq!(judge_design(&corners, &spec), Ok(()));
        let worst = corners.iter().min_by(|a, b| a.pm_deg.total_cmp(&b.pm_deg)).unwrap();
        let mut tight = spec.clone();
        tight.ota.pm_deg_min = worst.pm_deg - 0.001;
        assert_eq!(judge_design(&corners, &tight), Ok(()));
        tight.ota.pm_deg_min = worst.pm_deg + 0.001;
        let e = judge_design(&corners, &tight).unwrap_err();
        assert_eq!((e.key.as_str(), e.value.as_str()), ("ota.pm_deg_min", format!("{}", tight.ota.pm_deg_min).as_str()));
        let said = format!("pm >= pm_deg_min. The sized design misses it at {}: predicted {:.3} deg against the limit {:.3} deg", worst.corner, worst.pm_deg, tight.ota.pm_deg_min);
        assert!(e.reason.contains(&said), "{e}");
    }

    #[test]
    fn judge_design_names_the_key_of_each_constraint_just_past_its_limit() {
        let spec = spec();
        let last = spec.corners.last().unwrap();
        let keys = [
            "ota.gain_db_min",
            "ota.pm_deg_min",
            "ota.input_cm_min_v",
            "ota.input_cm_max_v",
            "ota.output_min_v",
            "ota.output_headroom_v",
            "ota.slew_v_per_us_min",
            "ota.pm_stage_deg_min",
            "ota.window_min_v",
            "ota.window_headroom_v",
            "ota.sink_short_gain_db_max",
            "ota.offset_trend_lsb_max",
        ];
        for (k, key) in keys.iter().enumerate() {
            let limit = constraints(&at_relative(&spec, last, [0.5; 12]), &spec, last)[k].limit;
            let kept = if (2..=5).contains(&k) { spec.ota.range_margin_v } else { 0.0 };
            let mut list = every_corner(&spec, [0.5; 12]);
            let mut r = [0.5; 12];
            r[k] = (kept + 0.001) / limit.abs();
            *list.last_mut().unwrap() = at_relative(&spec, last, r);
            assert_eq!(judge_design(&list, &spec), Ok(()), "{key}");
            r[k] = (kept - 0.001) / limit.abs();
            *list.last_mut().unwrap() = at_relative(&spec, last, r);
            let e = judge_design(&list, &spec).unwrap_err();
            assert_eq!(e.key, *key);
            assert!(e.reason.contains(&format!("misses it at {}:", last.name)) && e.reason.contains(&format!("limit {limit:.3}")), "{e}");
        }
    }

    #[test]
    fn judge_design_refuses_a_nan_and_a_missing_corner() {
        let spec = spec();
        let tables = tables_for(&spec).unwrap();
        let corners = predict(&committed_design(&spec), &spec, &tables, &trend_windows(&spec, &tables).unwrap()).unwrap();
        for at in [0, corners.len() - 1] {
            let mut garbled = corners.clone();
            garbled[at].pm_deg = f64::NAN;
            let e = judge_design(&garbled, &spec).unwrap_err();
            assert!(e.reason.contains(&format!("corner {}: predicted pm_deg is NaN", corners[at].corner)), "{e}");
        }
        let e = judge_design(&corners[1..], &spec).unwrap_err();
        assert!(e.reason.contains("no prediction"), "{e}");
    }
}
