use super::constraints::{binding, constraints, describe, finite_gains, judge_design, least_margin, plate_free, relative, spec_key, Constraint};
use super::equations::{
    area_um2, cap_corner_factor, cmim_f, finite_gain_spec_ppm, operating, params_for, predict, sink_min_gain_db, stage_beta, stage_gain_term_ppm, tables_for, trend_windows, ugf_pm_at, offset_trend_lsb, out_gain_db, CornerPrediction, Operating, TrendWindow,
    DELTA_FS, SINK_L_MIN_UM,
};
use crate::blocks::ota::{Mos, OtaParams};
use crate::device::{Mos as Kind, Table, Tables};
use crate::sizing::choice::Choice;
use crate::sizing::grid::{CC_SIDE_MAX_UM, CC_SIDE_MIN_UM, GRID_UM};
use crate::spec::{Corner, Spec, SpecError};
use std::fmt::Write as _;

/// The sets the search picks from: lengths and inversion levels (gm/ID, 1/V). The gain sits in the
/// long output sink: its output resistance changes least with VRAMP's level when it is long, which
/// keeps the offset between the ramps flat, and the first stage may add only so much gain that the
/// sink at its shortest still fails the gain row (sink_short_gain_db_max). A longer device is taken
/// only where a shorter one misses a constraint, since area minimisation favours short ones.
pub const L_INPUT_UM: [f64; 2] = [0.5, 0.75];
pub const L_LOAD_UM: [f64; 2] = [0.5, 0.75];
pub const L_SINK_UM: [f64; 4] = [2.0, 4.0, 6.0, 8.0];
pub const L_MIRROR_UM: [f64; 2] = [1.0, 2.0];
pub const GM_ID_INPUT: [f64; 4] = [8.0, 10.0, 12.0, 14.0];
pub const GM_ID_LOAD: [f64; 3] = [6.0, 8.0, 10.0];
pub const GM_ID_SINK: [f64; 4] = [6.0, 8.0, 10.0, 12.0];
pub const GM_ID_MIRROR: [f64; 4] = [6.0, 8.0, 10.0, 12.0];

/// The sized OTA and its predicted figures at every corner of the specification.
#[derive(Clone, Debug, PartialEq)]
pub struct OtaDesign {
    pub params: OtaParams,
    pub choice: Choice,
    /// Gate area of every device plus the Cc plate (not the drawn cell).
    pub area_um2: f64,
    pub corners: Vec<CornerPrediction>,
    /// The area search that chose the floorplan (sizing::area).
    pub search: crate::sizing::area::Search,
}

/// The least phase margin over `ops` (each operating point with its corner) with a square plate of
/// `side_um`. A cap corner the kit does not have or a PM that is not a finite number is an error
/// naming the corner.
fn worst_pm(ops: &[(Operating, &Corner)], side_um: f64) -> Result<f64, String> {
    worst_pm_at(ops, side_um, 1.0)
}

/// As worst_pm, with the feedback factor `beta` around the OTA.
fn worst_pm_at(ops: &[(Operating, &Corner)], side_um: f64, beta: f64) -> Result<f64, String> {
    let mut worst = f64::INFINITY;
    for (op, corner) in ops {
        let cc = cmim_f(side_um, side_um, &corner.cap).ok_or_else(|| format!("corner {}: cap corner '{}'", corner.name, corner.cap))?;
        let pm = ugf_pm_at(op, cc, beta).1;
        if !pm.is_finite() {
            return Err(format!("corner {}: predicted pm_deg is {pm} with a {side_um} um plate", corner.name));
        }
        worst = worst.min(pm);
    }
    Ok(worst)
}

/// The least open-loop gain over `ops` and its corner (the first of equal ones). Gains that are not
/// finite numbers at a corner, or no corner at all, are an error.
fn worst_gain(ops: &[(Operating, &Corner)]) -> Result<(f64, String), String> {
    let mut worst: Option<(f64, String)> = None;
    for (op, corner) in ops {
        finite_gains(op, &corner.name)?;
        if worst.as_ref().is_none_or(|w| op.gain_db < w.0) {
            worst = Some((op.gain_db, corner.name.clone()));
        }
    }
    worst.ok_or_else(|| "no corner to judge the gain at".to_string())
}

/// The smallest square plate on the grid whose worst corner meets `pm_min`, if any up to 75 um. A
/// corner where worst_pm fails, or a `pm_min` that is not a finite number, is an error.
pub fn smallest_cc(ops: &[(Operating, &Corner)], pm_min: f64) -> Result<Option<f64>, String> {
    smallest_cc_at(ops, pm_min, 1.0)
}

/// As smallest_cc, with the feedback factor `beta` around the OTA.
pub fn smallest_cc_at(ops: &[(Operating, &Corner)], pm_min: f64, beta: f64) -> Result<Option<f64>, String> {
    if !pm_min.is_finite() {
        return Err(format!("phase margin limit {pm_min} deg"));
    }
    let meets = |step: i64| -> Result<bool, String> { Ok(worst_pm_at(ops, step as f64 * GRID_UM, beta)? >= pm_min) };
    let (mut lo, mut hi) = ((CC_SIDE_MIN_UM / GRID_UM).round() as i64, (CC_SIDE_MAX_UM / GRID_UM).round() as i64);
    if !meets(hi)? {
        return Ok(None);
    }
    if meets(lo)? {
        return Ok(Some(lo as f64 * GRID_UM));
    }
    // PM rises with Cc: UGF/p2 falls and UGF/z = gm2/gm6 stays
    while hi - lo > 1 {
        let mid = (lo + hi) / 2;
        if meets(mid)? {
            hi = mid;
        } else {
            lo = mid;
        }
    }
    Ok(Some(hi as f64 * GRID_UM))
}

fn choices() -> Vec<Choice> {
    let mut all = Vec::new();
    for &l_input_um in &L_INPUT_UM {
        for &l_load_um in &L_LOAD_UM {
            for &l_sink_um in &L_SINK_UM {
                for &l_mirror_um in &L_MIRROR_UM {
                    for &gm_id_input in &GM_ID_INPUT {
                        for &gm_id_load in &GM_ID_LOAD {
                            for &gm_id_sink in &GM_ID_SINK {
                                for &gm_id_mirror in &GM_ID_MIRROR {
                                    all.push(Choice { l_input_um, gm_id_input, l_load_um, gm_id_load, l_sink_um, gm_id_sink, l_mirror_um, gm_id_mirror });
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    all
}

/// What the search made of one choice of the search set.
enum Judged {
    /// Not sized or not predicted (a device out of the tables or out of saturation, a figure that is not a finite number).
    Failed(String),
    /// Worst-corner gain (dB, corner) below gain_db_min + gain_margin_db.
    Gain(f64, String),
    /// Gain met; no plate up to 75 um reaches pm_deg_min (the worst PM with the largest plate).
    PhaseMargin(f64, String, f64),
    /// Gain and PM met; another constraint missed (its worst, relative to its limit, and the corner).
    Other(f64, String, Constraint, String),
    /// Every constraint met at every corner, with the smallest square plate.
    Feasible(f64, String, OtaParams),
}

/// The first of the constraints that do not depend on Cc (the gain at the window's ends, the sink at
/// its shortest, the offset trend) that `params` misses, with its corner, corner by corner.
fn plate_free_miss(params: &OtaParams, ops: &[(Operating, &Corner)], spec: &Spec, tables: &Tables, windows: &[TrendWindow]) -> Result<Option<(Constraint, String)>, String> {
    let ota = &spec.ota;
    for (op, corner) in ops {
        let at = |e: String| format!("corner {}: {e}", corner.name);
        let window = windows.iter().find(|w| w.corner == corner.name).ok_or_else(|| at("no trend window".into()))?;
        let lo = out_gain_db(params, corner, tables, op, ota.window_min_v).map_err(at)?;
        let hi = out_gain_db(params, corner, tables, op, corner.vdd_v - ota.window_headroom_v).map_err(at)?;
        let short = sink_min_gain_db(params, spec, corner, tables)?;
        let trend = offset_trend_lsb(params, corner, tables, op, window).map_err(at)?;
        if let Some(c) = plate_free(lo, hi, short, trend, spec).into_iter().find(|c| !(c.margin >= 0.0)) {
            return Ok(Some((c, corner.name.clone())));
        }
    }
    Ok(None)
}

/// Sizes one choice, finds its smallest Miller plate and checks every constraint at every corner.
fn judge_choice(choice: &Choice, spec: &Spec, tables: &Tables, table_n: &Table, table_p: &Table, gain_target: f64, windows: &[TrendWindow]) -> Judged {
    let params = match params_for(choice, spec, table_n, table_p) {
        Ok(p) => p,
        Err(e) => return Judged::Failed(e),
    };
    let mut ops = Vec::new();
    for corner in &spec.corners {
        match operating(&params, spec, corner, tables) {
            Ok(op) => ops.push((op, corner)),
            Err(e) => return Judged::Failed(format!("corner {}: {e}", corner.name)),
        }
    }
    let (gain, gain_corner) = match worst_gain(&ops) {
        Ok(worst) => worst,
        Err(e) => return Judged::Failed(e),
    };
    if gain < gain_target {
        return Judged::Gain(gain, gain_corner);
    }
    // the constraints that need no plate, before the plate's search and the range scans
    match plate_free_miss(&params, &ops, spec, tables, windows) {
        Ok(Some((c, corner))) => return Judged::Other(gain, gain_corner, c, corner),
        Ok(None) => {}
        Err(e) => return Judged::Failed(e),
    }
    // the plate that meets both margins: each rises with Cc
    let both = smallest_cc(&ops, spec.ota.pm_deg_min).and_then(|follower| Ok(follower.zip(smallest_cc_at(&ops, spec.ota.pm_stage_deg_min, stage_beta(spec))?)));
    let side = match both {
        Ok(Some((follower, stage))) => follower.max(stage),
        Ok(None) => {
            return match worst_pm(&ops, CC_SIDE_MAX_UM) {
                Ok(pm) => Judged::PhaseMargin(gain, gain_corner, pm),
                Err(e) => Judged::Failed(e),
            };
        }
        Err(e) => return Judged::Failed(e),
    };
    let params = OtaParams { cc_w_um: side, cc_l_um: side, ..params };
    // every other constraint of the specification at every corner (input and output range, slew)
    let predicted = match predict(&params, spec, tables, windows) {
        Ok(p) => p,
        Err(e) => return Judged::Failed(e),
    };
    match least_margin(&predicted, spec) {
        Ok((c, corner)) if c.margin < 0.0 => Judged::Other(gain, gain_corner, c, corner),
        Ok(_) => Judged::Feasible(gain, gain_corner, params),
        Err(e) => Judged::Failed(e),
    }
}

/// Sizes the OTA for the specification: the smallest area in the search set whose worst predicted
/// corner meets gain_db_min + gain_margin_db and pm_deg_min.
pub fn size(spec: &Spec) -> Result<OtaDesign, SpecError> {
    size_with_progress(spec, false)
}

/// As `size`, with a progress bar on the area search when `progress` is set.
pub fn size_with_progress(spec: &Spec, progress: bool) -> Result<OtaDesign, SpecError> {
    let error = |key: &str, value: f64, reason: String| SpecError { file: spec.path.clone(), key: key.into(), value: format!("{value}"), reason };
    let ota = &spec.ota;
    if !(ota.ibias_ua.is_finite() && ota.ibias_ua > 0.0) {
        return Err(error("ota.ibias_ua", ota.ibias_ua, "must be a positive current".into()));
    }
    if !(ota.cin_pf > 0.0 && ota.cf_pf > 0.0 && spec.cload_pf >= 0.0) {
        return Err(error("ota.cf_pf", ota.cf_pf, "cin_pf and cf_pf must be positive, cload_pf not negative".into()));
    }
    let Some(sizing_corner) = spec.corners.iter().find(|c| c.process == "tt").or(spec.corners.first()) else {
        return Err(SpecError { file: spec.path.clone(), key: "corner".into(), value: "[]".into(), reason: "no corners to size for".into() });
    };
    for corner in &spec.corners {
        if cap_corner_factor(&corner.cap).is_none() {
            return Err(SpecError { file: spec.path.clone(), key: "corner.cap".into(), value: corner.cap.clone(), reason: format!("corner {}: not one of typ, wcs, bcs", corner.name) });
        }
    }
    let tables = tables_for(spec)?;
    let table_n = tables.get(Kind::Nmos, &sizing_corner.process).map_err(|e| error("corner", 0.0, e.to_string()))?;
    let table_p = tables.get(Kind::Pmos, &sizing_corner.process).map_err(|e| error("corner", 0.0, e.to_string()))?;
    let gain_target = ota.gain_db_min + ota.gain_margin_db;

    let mut feasible: Vec<(f64, OtaParams, Choice)> = Vec::new();
    let mut best_other: Option<(Constraint, String)> = None;
    let mut best_gain: Option<(f64, String, Choice)> = None;
    let mut best_pm_at_max: Option<f64> = None;
    let mut first_failure: Option<String> = None;
    // Each choice is judged on its own, in parallel threads; the results are then taken in the
    // search set's order, so the outcome does not depend on the thread count.
    let all = choices();
    let threads = std::thread::available_parallelism().map_or(1, |n| n.get()).min(all.len().max(1));
    let windows = trend_windows(spec, &tables)?;
    let judge = |choice: &Choice| judge_choice(choice, spec, &tables, table_n, table_p, gain_target, &windows);
    // thread k takes choices k, k + threads, ...: the costly (feasible) choices bunch together in the set
    let judged: Vec<Judged> = std::thread::scope(|scope| {
        let all = &all;
        let handles: Vec<_> = (0..threads).map(|k| scope.spawn(move || all.iter().skip(k).step_by(threads).map(judge).collect::<Vec<_>>())).collect();
        let mut parts: Vec<std::vec::IntoIter<Judged>> = handles.into_iter().map(|h| h.join().expect("a sizing thread panicked").into_iter()).collect();
        (0..all.len()).map(|i| parts[i % threads].next().expect("every choice judged")).collect()
    });
    for (choice, judged) in all.iter().zip(judged) {
        match judged {
            Judged::Failed(e) => {
                first_failure.get_or_insert(e);
            }
            Judged::Gain(gain, corner) => {
                if best_gain.as_ref().is_none_or(|b| gain > b.0) {
                    best_gain = Some((gain, corner, *choice));
                }
            }
            Judged::PhaseMargin(gain, corner, pm) => {
                if best_gain.as_ref().is_none_or(|b| gain > b.0) {
                    best_gain = Some((gain, corner, *choice));
                }
                best_pm_at_max = Some(best_pm_at_max.map_or(pm, |b: f64| b.max(pm)));
            }
            Judged::Other(gain, gain_corner, c, corner) => {
                if best_gain.as_ref().is_none_or(|b| gain > b.0) {
                    best_gain = Some((gain, gain_corner, *choice));
                }
                if best_other.as_ref().is_none_or(|b: &(Constraint, String)| relative(&c) > relative(&b.0)) {
                    best_other = Some((c, corner));
                }
            }
            Judged::Feasible(gain, corner, params) => {
                if best_gain.as_ref().is_none_or(|b| gain > b.0) {
                    best_gain = Some((gain, corner, *choice));
                }
                feasible.push((area_um2(&params), params, *choice));
            }
        }
    }
    if feasible.is_empty() {
        if let Some((c, corner)) = best_other {
            let (key, value) = spec_key(c.name, spec);
            return Err(error(
                key,
                value,
                format!("binding constraint: {}. The designs that meet gain and phase margin miss it; the best reaches {:.3} against {:.3} at {corner}", c.name, c.value, c.limit),
            ));
        }
    }

    let Some(search) = crate::sizing::area::minimise(&feasible, progress).map_err(|reason| error("ota.ibias_ua", ota.ibias_ua, reason))? else {
        return Err(match (best_gain, best_pm_at_max) {
            (None, _) => error(
                "ota.ibias_ua",
                ota.ibias_ua,
                format!("no OTA of the search set has every device in the tables and in saturation at every corner; first: {}", first_failure.unwrap_or_default()),
            ),
            (Some((gain, corner, choice)), None) => error(
                "ota.gain_db_min",
                ota.gain_db_min,
                format!(
                    "binding constraint: open-loop gain. No OTA of the search set reaches gain_db_min + gain_margin_db = {gain_target:.1} dB at its worst corner; \
                     the best reachable is {gain:.1} dB (worst corner {corner}; input L {} um, load L {} um, sink L {} um)",
                    choice.l_input_um, choice.l_load_um, choice.l_sink_um
                ),
            ),
            (Some((gain, _, _)), Some(pm)) => error(
                "ota.pm_deg_min",
                ota.pm_deg_min,
                format!("binding constraint: phase margin. The OTAs that reach {gain_target:.1} dB (best {gain:.1} dB) reach at most {pm:.1} deg at their worst corner with the largest Cc plate ({CC_SIDE_MAX_UM} um)"),
            ),
        });
    };
    let (params, choice) = (search.best.params.clone(), search.best.choice);
    let corners = predict(&params, spec, &tables, &windows).map_err(|e| error("ota.ibias_ua", ota.ibias_ua, e))?;
    // the minimiser changed the sink's fingers and the plate's aspect after the search judged the design
    judge_design(&corners, spec)?;
    Ok(OtaDesign { area_um2: area_um2(&params), params, choice, corners, search })
}

impl OtaDesign {
    /// The sizing report: sizes, then the predicted figures at every corner, with the gain of the
    /// planted fault's short sink and both finite-gain terms.
    pub fn report(&self, spec: &Spec) -> String {
        let p = &self.params;
        let g = spec.ota.cin_pf / spec.ota.cf_pf;
        let mut r = String::new();
        let mos = |m: &Mos| format!("w {} um ({} x {}) l {} um", crate::circuit::um(m.w_um), m.ng, crate::circuit::um(m.finger_w_um()), crate::circuit::um(m.l_um));
        writeln!(r, "ota: sized by design equations on the gm/ID tables (azuslope characterise); gate + plate area {:.0} um2", self.area_um2).unwrap();
        for (name, m) in [("MB bias", &p.bias), ("MT tail", &p.tail), ("M1/M2 input", &p.input), ("M3/M4 load", &p.load), ("M6 sink", &p.sink), ("M7 driver", &p.driver)] {
            writeln!(r, "ota:   {name:<12} {}", mos(m)).unwrap();
        }
        writeln!(r, "ota:   CC           cap_cmim {} x {} um", crate::circuit::um(p.cc_w_um), crate::circuit::um(p.cc_l_um)).unwrap();
        let s = &self.search;
        let plan = |c: &crate::sizing::area::Candidate| {
            format!(
                "{:.0} um2 ({:.2} x {:.2} um; sink {} x {} um, plate {} x {} um; gm/ID input {}, load {}, sink {}, mirrors {}; sink L {} um, mirror L {} um)",
                c.drawn_um2, c.width_um, c.height_um, c.params.sink.ng, crate::circuit::um(c.params.sink.finger_w_um()),
                crate::circuit::um(c.params.cc_w_um), crate::circuit::um(c.params.cc_l_um),
                c.choice.gm_id_input, c.choice.gm_id_load, c.choice.gm_id_sink, c.choice.gm_id_mirror, c.choice.l_sink_um, c.choice.l_mirror_um
            )
        };
        writeln!(r, "ota: area search over {} feasible designs, {} floorplans drawn", s.designs, s.drawn).unwrap();
        writeln!(r, "ota:   first cut (least gate + plate area, square plate): {}", plan(&s.first_cut)).unwrap();
        writeln!(r, "ota:   minimum drawn area:                                {}", plan(&s.best)).unwrap();
        match &s.runner_up {
            Some(c) => writeln!(r, "ota:   runner-up (another design):                        {}", plan(c)).unwrap(),
            None => writeln!(r, "ota:   runner-up: none (one feasible design)").unwrap(),
        }
        let (name, corner, margin) = binding(&self.corners, spec);
        writeln!(r, "ota:   binding constraint: {name} at {corner}, margin {margin}").unwrap();
        writeln!(r, "ota: margin over each limit (sizing keeps range_margin_v = {} V more on the input and output range ends)", spec.ota.range_margin_v).unwrap();
        let mut header = false;
        for c in &self.corners {
            let Some(corner) = spec.corners.iter().find(|k| k.name == c.corner) else {
                writeln!(r, "ota:   {:<10} not in the specification", c.corner).unwrap();
                continue;
            };
            let list = constraints(c, spec, corner);
            if !header {
                let names: String = list.iter().map(|k| format!(" {:>13}", format!("{} ({})", k.name, describe(k.name).1))).collect();
                writeln!(r, "ota:   {:<10}{names}", "corner").unwrap();
                header = true;
            }
            let digits = |name| if describe(name).1 == "V" { 3 } else { 2 };
            let margins: String = list.iter().map(|k| format!(" {:>13.*}", digits(k.name), k.margin)).collect();
            writeln!(r, "ota:   {:<10}{margins}", c.corner).unwrap();
        }
        writeln!(
            r,
            "ota: predicted figures (sink_0.45 = gain with the output sink at {SINK_L_MIN_UM} um; ppm from the predicted gain, Delta = 0.5% FS; \
             pm_stage at the feedback factor CF/(CF + CIN) = {:.3}; gain_lo and gain_hi with OUT at {} V and vdd - {} V; trend = the offset's tilt across the seir window, LSB of the 16-bit model)",
            stage_beta(spec),
            spec.ota.window_min_v,
            spec.ota.window_headroom_v
        )
        .unwrap();
        writeln!(
            r,
            "ota:   {:<10} {:>8} {:>8} {:>7} {:>14} {:>16} {:>20} {:>12} {:>11} {:>11} {:>10}",
            "corner", "gain_db", "ugf_mhz", "pm_deg", "sink_0.45_db", "finite_gain_ppm", "stage_gain_term_ppm", "pm_stage_deg", "gain_lo_db", "gain_hi_db", "trend_lsb"
        )
        .unwrap();
        let what_if = self.sink_min_gains(spec);
        for (c, sink_min) in self.corners.iter().zip(&what_if) {
            let sink_min = match sink_min {
                Ok(gain_db) => format!("{gain_db:.1}"),
                Err(_) => "n/a".into(),
            };
            writeln!(
                r,
                "ota:   {:<10} {:>8.1} {:>8.2} {:>7.1} {:>14} {:>16.2} {:>20.2} {:>12.1} {:>11.1} {:>11.1} {:>10.4}",
                c.corner,
                c.gain_db,
                c.ugf_hz / 1e6,
                c.pm_deg,
                sink_min,
                finite_gain_spec_ppm(c.gain_db, DELTA_FS),
                stage_gain_term_ppm(c.gain_db, g, DELTA_FS),
                c.pm_stage_deg,
                c.gain_window_lo_db,
                c.gain_window_hi_db,
                c.offset_trend_lsb
            )
            .unwrap();
        }
        for e in what_if.iter().filter_map(|w| w.as_ref().err()) {
            writeln!(r, "ota:   sink_0.45 n/a: {e}").unwrap();
        }
        r
    }

    /// The planted fault's gain (sink_min_gain_db) at each predicted corner, or why it has none.
    pub fn sink_min_gains(&self, spec: &Spec) -> Vec<Result<f64, String>> {
        let tables = match tables_for(spec) {
            Ok(tables) => tables,
            Err(e) => return vec![Err(e.to_string()); self.corners.len()],
        };
        self.corners
            .iter()
            .map(|c| match spec.corners.iter().find(|k| k.name == c.corner) {
                Some(corner) => sink_min_gain_db(&self.params, spec, corner, &tables),
                None => Err(format!("corner {}: not in the specification", c.corner)),
            })
            .collect()
    }
}

#[cfg(test)]
mod tests {
    use super::super::committed_design;
    use super::super::equations::ugf_pm;
    use super::*;
    use crate::sizing::area::{Candidate, Search};

    /// An operating point with Cx = 0, where p2 = gm6/(2 pi Cout).
    fn op(gm2: f64, gm6: f64, c_out: f64) -> Operating {
        Operating { gain_db: 80.0, gm2_s: gm2, gm6_s: gm6, c_out_f: c_out, ..Default::default() }
    }

    fn corner(name: &str, cap: &str) -> Corner {
        Corner { name: name.into(), process: "tt".into(), cap: cap.into(), res: "typ".into(), vdd_v: 3.3, temp_c: 27.0 }
    }

    #[test]
    fn smallest_plate_meets_the_margin_and_one_step_less_does_not() {
        let (slow, fast) = (corner("slow", "wcs"), corner("fast", "bcs"));
        let ops = vec![(op(50e-6, 300e-6, 5.5e-12), &slow), (op(60e-6, 280e-6, 5.5e-12), &fast)];
        let side = smallest_cc(&ops, 50.0).unwrap().unwrap();
        let pm = |s: f64| ops.iter().map(|(o, c)| ugf_pm(o, cmim_f(s, s, &c.cap).unwrap()).1).fold(f64::INFINITY, f64::min);
        assert!(pm(side) >= 50.0 && pm(side - GRID_UM) < 50.0, "{side}");
        // the same corners in the other order give the same plate
        let reversed: Vec<_> = ops.iter().rev().cloned().collect();
        assert_eq!(smallest_cc(&reversed, 50.0), Ok(Some(side)));
        // a margin no plate reaches
        assert_eq!(smallest_cc(&ops, 89.0), Ok(None));
        // a garbled limit and a cap corner the kit does not have
        assert!(smallest_cc(&ops, f64::NAN).is_err());
        let nocap = corner("nocap", "nocap");
        assert!(smallest_cc(&[(op(50e-6, 300e-6, 5.5e-12), &nocap)], 50.0).unwrap_err().starts_with("corner nocap:"));
    }

    #[test]
    fn worst_pm_and_worst_gain_take_the_least_corner_in_both_orders() {
        let (a, b) = (corner("a", "typ"), corner("b", "typ"));
        // the larger gm2 puts the UGF closer to p2: less phase margin
        let (low, high) = (op(80e-6, 300e-6, 5.5e-12), op(50e-6, 300e-6, 5.5e-12));
        let pm = |o: &Operating| ugf_pm(o, cmim_f(20.0, 20.0, "typ").unwrap()).1;
        assert!(pm(&low) < pm(&high));
        for ops in [vec![(low, &b), (high, &a)], vec![(high, &a), (low, &b)]] {
            assert_eq!(worst_pm(&ops, 20.0), Ok(pm(&low)));
        }
        let gain = |db: f64| Operating { gain_db: db, ..Default::default() };
        for ops in [vec![(gain(74.0), &b), (gain(76.0), &a)], vec![(gain(76.0), &a), (gain(74.0), &b)]] {
            assert_eq!(worst_gain(&ops), Ok((74.0, "b".to_string())));
        }
        assert!(worst_gain(&[]).is_err());
    }

    #[test]
    fn a_nan_at_the_first_or_the_last_corner_is_no_plate_and_no_gain() {
        let (good, bad) = (corner("good", "wcs"), corner("bad", "bcs"));
        let fine = op(50e-6, 300e-6, 5.5e-12);
        for broken in [op(f64::NAN, 300e-6, 5.5e-12), op(50e-6, 300e-6, f64::NAN)] {
            for ops in [vec![(broken, &bad), (fine, &good)], vec![(fine, &good), (broken, &bad)]] {
                let e = smallest_cc(&ops, 50.0).unwrap_err();
                assert!(e.starts_with("corner bad: predicted pm_deg is NaN"), "{e}");
                assert!(worst_pm(&ops, CC_SIDE_MAX_UM).unwrap_err().starts_with("corner bad:"));
            }
        }
        for broken in [Operating { gain_db: f64::NAN, ..fine }, Operating { stage2_db: f64::INFINITY, ..fine }] {
            for ops in [vec![(broken, &bad), (fine, &good)], vec![(fine, &good), (broken, &bad)]] {
                let e = worst_gain(&ops).unwrap_err();
                assert!(e.starts_with("corner bad: predicted"), "{e}");
            }
        }
    }

    #[test]
    fn report_prints_every_margin_at_every_corner() {
        let spec = Spec::load(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("specs/rampgen.toml")).unwrap();
        let tables = tables_for(&spec).unwrap();
        let params = committed_design(&spec);
        let corners = predict(&params, &spec, &tables, &trend_windows(&spec, &tables).unwrap()).unwrap();
        // placeholders for the search's own figures: the margin table reads only the predictions
        let choice = Choice { l_input_um: 0.5, gm_id_input: 8.0, l_load_um: 0.5, gm_id_load: 6.0, l_sink_um: 2.0, gm_id_sink: 10.0, l_mirror_um: 1.0, gm_id_mirror: 10.0 };
        let candidate = Candidate { params: params.clone(), choice, drawn_um2: 1155.0, width_um: 62.2, height_um: 18.57 };
        let search = Search { first_cut: candidate.clone(), best: candidate, runner_up: None, designs: 1, drawn: 1 };
        let design = OtaDesign { area_um2: area_um2(&params), params, choice, corners, search };
        let text = design.report(&spec);
        let table: Vec<&str> = text.lines().skip_while(|l| !l.starts_with("ota: margin over each limit")).skip(2).take(spec.corners.len()).collect();
        assert_eq!(table.len(), spec.corners.len());
        for (line, (pred, corner)) in table.iter().zip(design.corners.iter().zip(&spec.corners)) {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!(words[1], corner.name);
            let printed: Vec<f64> = words[2..].iter().map(|w| w.parse().unwrap()).collect();
            let margins: Vec<f64> = constraints(pred, &spec, corner).iter().map(|c| c.margin).collect();
            assert_eq!(printed.len(), margins.len());
            for (p, m) in printed.iter().zip(&margins) {
                assert!((p - m).abs() <= 0.005, "{line}: {margins:?}");
            }
        }
        // the planted fault's gain at every corner, beside the predicted gain
        let what_if: Vec<&str> = text.lines().skip_while(|l| !l.starts_with("ota: predicted figures")).skip(2).take(spec.corners.len()).collect();
        for (line, corner) in what_if.iter().zip(&spec.corners) {
            let words: Vec<&str> = line.split_whitespace().collect();
            assert_eq!(words[1], corner.name);
            let gain: f64 = words[5].parse().unwrap_or_else(|_| panic!("{line}"));
            let expected = sink_min_gain_db(&design.params, &spec, corner, &tables).unwrap();
            assert!((gain - expected).abs() <= 0.05, "{line}: {expected}");
            assert!(gain < spec.ota.gain_db_min, "{line}");
        }

        // a prediction of a corner the specification does not hold
        let mut stray = design.clone();
        stray.corners[0].corner = "unlisted".into();
        let text = stray.report(&spec);
        assert!(text.contains("unlisted   not in the specification"));
        assert!(text.contains("ota:   sink_0.45 n/a: corner unlisted: not in the specification"), "{text}");
    }
}
