use super::adc::{inl_of, AdcModel};
use super::case::Case;
use super::estimate::{estimate, inl_error, peak_error, Estimate};
use super::ramp::{histogram, transition_times};
use crate::measure::ramp::{edges, ramp_pair, Level};
use crate::measure::wrdata::Wrdata;
use crate::measure::MeasureError;
use rand::SeedableRng;
use rand::rngs::StdRng;
use std::fmt::Write;
use std::path::Path;

/// The columns that the seir bench writes.
pub const COLUMNS: [&str; 4] = ["time", "v(vramp)", "v(dir)", "v(sel)"];
/// The file with each code's true, SEIR and histogram INL that the post step leaves in the run folder.
pub const INL_FILE: &str = "seir_inl.csv";

/// The window's start and end as shares of the shorter edge, from each edge's start.
pub const WINDOW_SHARE: (f64, f64) = (0.15, 0.95);

/// Evenly spaced points of a trend's least-squares line.
const TREND_POINTS: usize = 10001;

/// VRAMP over the windows of ramp 1 and ramp 2, at equal time from each edge's start: from 15 % to
/// 95 % of the shorter edge. The tap settles for about 2 us after the reset, differently for the two
/// ramps, so the converter's range is put in the part of the edge after it (S1). The previous SEL-low
/// falling-Vd edge, over the same window, tells whether the block has settled by ramp 1.
#[derive(Clone, Debug)]
pub struct SimulatedRamps {
    pub time_s: Vec<f64>,
    pub vramp_v: Vec<f64>,
    pub previous_from_s: f64,
    pub ramp1_from_s: f64,
    pub ramp2_from_s: f64,
    pub window_s: f64,
}

impl SimulatedRamps {
    pub fn read(dir: &Path, vdd_v: f64) -> Result<SimulatedRamps, MeasureError> {
        let path = dir.join(crate::bench::seir::WAVEFORMS);
        let data = Wrdata::read(&path)?;
        let [time, vramp, dir_v, sel] = COLUMNS.map(|name| data.column(name));
        let (time, vramp, dir_v, sel) = (time?, vramp?, dir_v?, sel?);
        let found = edges(time, dir_v, sel, vdd_v / 2.0);
        let Some(i1) = ramp_pair(&found) else {
            return Err(MeasureError::file(&path, None, format!("no ramp pair among {} edges: a falling-Vd edge with SEL low, then one with SEL high, are needed", found.len())));
        };
        let (ramp1, ramp2) = (found[i1], found[i1 + 2]);
        let previous = match i1.checked_sub(2).map(|i| found[i]) {
            Some(edge) if !edge.vd_rises && edge.sel == Level::Low => edge,
            _ => {
                return Err(MeasureError::file(&path, None, format!(
                    "no falling-Vd edge with SEL low before ramp 1 ({:.3}-{:.3} us): the settling trend needs one",
                    ramp1.start_s * 1e6,
                    ramp1.end_s * 1e6
                )));
            }
        };
        let length_s = (ramp1.end_s - ramp1.start_s).min(ramp2.end_s - ramp2.start_s);
        let ramps = SimulatedRamps {
            time_s: time.to_vec(),
            vramp_v: vramp.to_vec(),
            previous_from_s: previous.start_s + WINDOW_SHARE.0 * length_s,
            ramp1_from_s: ramp1.start_s + WINDOW_SHARE.0 * length_s,
            ramp2_from_s: ramp2.start_s + WINDOW_SHARE.0 * length_s,
            window_s: (WINDOW_SHARE.1 - WINDOW_SHARE.0) * length_s,
        };
        if ramps.previous_from_s + ramps.window_s > previous.end_s {
            return Err(MeasureError::file(&path, None, format!(
                "the SEL-low edge before ramp 1 ({:.3}-{:.3} us) ends before the window at {:.3}-{:.3} us",
                previous.start_s * 1e6,
                previous.end_s * 1e6,
                ramps.previous_from_s * 1e6,
                (ramps.previous_from_s + ramps.window_s) * 1e6
            )));
        }
        for (name, from_s) in [("ramp 1", ramps.ramp1_from_s), ("the SEL-low edge before ramp 1", ramps.previous_from_s)] {
            let inside = time.iter().filter(|t| **t > from_s && **t < from_s + ramps.window_s).count();
            if inside < 100 {
                return Err(MeasureError::file(&path, None, format!("{inside} points in the window of {name}: at least 100 needed")));
            }
        }
        Ok(ramps)
    }

    /// VRAMP at normalised time t of a ramp's window, linear between the simulator's points.
    pub fn at(&self, from_s: f64, t: f64) -> f64 {
        let x = from_s + t * self.window_s;
        let i = self.time_s.partition_point(|s| *s <= x).clamp(1, self.time_s.len() - 1);
        let (t0, t1) = (self.time_s[i - 1], self.time_s[i]);
        let (v0, v1) = (self.vramp_v[i - 1], self.vramp_v[i]);
        if t1 > t0 { v0 + (v1 - v0) * (x - t0) / (t1 - t0) } else { v1 }
    }

    /// The settling and offset trends over the window, in LSB of `lsb_v`.
    pub fn trends(&self, lsb_v: f64) -> Trends {
        let ramp1 = |t: f64| self.at(self.ramp1_from_s, t);
        Trends {
            settling_lsb: trend_lsb(ramp1, |t| self.at(self.previous_from_s, t), lsb_v),
            offset_lsb: trend_lsb(ramp1, |t| self.at(self.ramp2_from_s, t), lsb_v),
        }
    }

    /// The largest error of linear interpolation over both windows, h^2/8 |v''| with v'' from
    /// neighbouring points and h the longer of the two steps.
    pub fn interpolation_error_v(&self) -> f64 {
        let mut worst: f64 = 0.0;
        for from in [self.ramp1_from_s, self.ramp2_from_s] {
            for i in 1..self.time_s.len() - 1 {
                let (ta, tb, tc) = (self.time_s[i - 1], self.time_s[i], self.time_s[i + 1]);
                if tb < from || tb > from + self.window_s || tb <= ta || tc <= tb {
                    continue;
                }
                let (va, vb, vc) = (self.vramp_v[i - 1], self.vramp_v[i], self.vramp_v[i + 1]);
                let second = 2.0 * ((vc - vb) / (tc - tb) - (vb - va) / (tb - ta)) / (tc - ta);
                let h = (tb - ta).max(tc - tb);
                worst = worst.max(h * h / 8.0 * second.abs());
            }
        }
        worst
    }
}

/// The linear trend of a(t) - b(t) over normalised time t in [0, 1]: the change across the window
/// of its least-squares line, in LSB of `lsb_v`. Positive when a - b grows across the window.
pub fn trend_lsb(a: impl Fn(f64) -> f64, b: impl Fn(f64) -> f64, lsb_v: f64) -> f64 {
    let times: Vec<f64> = (0..TREND_POINTS).map(|i| i as f64 / (TREND_POINTS - 1) as f64).collect();
    let differences: Vec<f64> = times.iter().map(|&t| (a(t) - b(t)) / lsb_v).collect();
    let mean = |values: &[f64]| values.iter().sum::<f64>() / values.len() as f64;
    let (time_mean, difference_mean) = (mean(&times), mean(&differences));
    let (mut covariance, mut variance) = (0.0, 0.0);
    for (t, d) in times.iter().zip(&differences) {
        covariance += (t - time_mean) * (d - difference_mean);
        variance += (t - time_mean) * (t - time_mean);
    }
    covariance / variance
}

/// Trends of VRAMP's differences over the window, at equal time from each edge's start, in LSB of
/// the model. Both are signed, positive when the first ramp minus the second grows across the window.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Trends {
    /// Ramp 1 minus the SEL-low edge before it: zero once the block has settled
    pub settling_lsb: f64,
    /// Ramp 1 minus ramp 2: SEIR reads it as a bend of the ramp
    pub offset_lsb: f64,
}

impl Trends {
    /// The settling figure is printed as its magnitude, for a row with a lone `max`, and signed beside it.
    pub fn report(&self) -> String {
        let mut out = String::new();
        for (name, value) in [
            ("settling_trend_lsb", self.settling_lsb.abs()),
            ("settling_trend_signed_lsb", self.settling_lsb),
            ("offset_trend_lsb", self.offset_lsb),
        ] {
            writeln!(out, "{name} = {}", crate::measure::figure_text(value)).unwrap();
        }
        out
    }
}

/// SEIR on simulated ramps, and the plain histogram test beside it.
#[derive(Clone, Debug)]
pub struct SimulatedOutcome {
    pub lsb_v: f64,
    pub delta_lsb: f64,
    pub delta_est_lsb: f64,
    pub inl_error: f64,
    pub peak_error: f64,
    pub histogram_error: f64,
    /// The second estimate of inl_error: SEIR's INL against the histogram test's, code by code
    pub against_histogram: f64,
    /// SEIR's transition levels against the histogram test's, code by code, in LSB
    pub levels_against_histogram: f64,
    pub interpolation_error_lsb: f64,
    pub trends: Trends,
    pub truth: Vec<f64>,
    pub seir_inl: Vec<f64>,
    pub histogram_inl: Vec<f64>,
    pub seir_levels: Vec<f64>,
    pub histogram_levels: Vec<f64>,
    /// Ramp 1's start and rise over the window, in LSB: SEIR's levels in its own units map to
    /// LSB through them
    pub ramp1_lsb: (f64, f64),
    pub estimate: Estimate,
    pub times: (Vec<Option<f64>>, Vec<Option<f64>>),
}

impl SimulatedOutcome {
    pub fn report(&self) -> String {
        let mut out = String::new();
        for (name, value) in [
            ("inl_err_lsb", self.inl_error),
            ("inl_peak_err_lsb", self.peak_error),
            ("histogram_inl_err_lsb", self.histogram_error),
            ("seir_against_histogram_lsb", self.against_histogram),
            ("levels_against_histogram_lsb", self.levels_against_histogram),
            ("second_estimate_gap_lsb", (self.inl_error - self.against_histogram).abs()),
            ("delta_lsb", self.delta_lsb),
            ("delta_est_lsb", self.delta_est_lsb),
            ("lsb_uv", self.lsb_v * 1e6),
            ("interpolation_err_lsb", self.interpolation_error_lsb),
        ] {
            writeln!(out, "{name} = {}", crate::measure::figure_text(value)).unwrap();
        }
        out + &self.trends.report()
    }

    pub fn inl_table(&self) -> String {
        let mut out = String::from("code,inl_true_lsb,inl_seir_lsb,inl_histogram_lsb\n");
        for k in 0..self.truth.len() {
            writeln!(out, "{k},{:.5},{:.5},{:.5}", self.truth[k], self.seir_inl[k], self.histogram_inl[k]).unwrap();
        }
        out
    }
}

/// Samples ramps 1 and 2 through the case's converter model with its noise, seed and sample count,
/// runs SEIR with its basis, and runs the histogram test with an ideal linear ramp over the same
/// full scale with the same noise. The model's full scale spans the range both ramps cover, less
/// the case's margin at each end.
pub fn run(case: &Case, ramps: &SimulatedRamps) -> Result<SimulatedOutcome, String> {
    let adc = AdcModel::new(case.bits, case.shape, case.inl_lsb)?;
    let v1 = |t: f64| ramps.at(ramps.ramp1_from_s, t);
    let v2 = |t: f64| ramps.at(ramps.ramp2_from_s, t);
    let rising = v1(1.0) > v1(0.0);
    let (start1, end1, start2, end2) = if rising { (v1(0.0), v1(1.0), v2(0.0), v2(1.0)) } else { (-v1(0.0), -v1(1.0), -v2(0.0), -v2(1.0)) };
    let (low, high) = (start1.max(start2), end1.min(end2));
    let last = adc.transitions.len() - 1;
    let span_lsb = last as f64 + 2.0 * case.margin_lsb;
    if !(high > low) {
        return Err(format!("the ramps share no range: ramp 1 from {start1:.4} to {end1:.4} V, ramp 2 from {start2:.4} to {end2:.4} V"));
    }
    let lsb_v = (high - low) / span_lsb;
    let zero_v = low + case.margin_lsb * lsb_v;
    let to_lsb = |v: f64| (if rising { v } else { -v } - zero_v) / lsb_v;
    let samples = (case.samples_per_code << case.bits) as usize;
    let mut rng = StdRng::seed_from_u64(case.seed);
    let t1 = transition_times(&histogram(&adc, |t| to_lsb(v1(t)), samples, case.noise_lsb, &mut rng));
    let t2 = transition_times(&histogram(&adc, |t| to_lsb(v2(t)), samples, case.noise_lsb, &mut rng));
    let found = estimate(&t1, &t2, case.basis)?;
    let truth = adc.inl();

    let ideal = transition_times(&histogram(&adc, |t| -case.margin_lsb + span_lsb * t, samples, case.noise_lsb, &mut rng));
    let levels: Vec<f64> = ideal
        .iter()
        .enumerate()
        .map(|(k, t)| t.map(|t| -case.margin_lsb + span_lsb * t).ok_or_else(|| format!("the ideal ramp does not cross the transition of code {k}")))
        .collect::<Result<_, _>>()?;
    let histogram_inl = inl_of(&levels);

    let points = 10000;
    let delta_lsb = (0..points).map(|i| (i as f64 + 0.5) / points as f64).map(|t| to_lsb(v1(t)) - to_lsb(v2(t))).sum::<f64>() / points as f64;
    let ramp1_lsb = (to_lsb(v1(0.0)), to_lsb(v1(1.0)) - to_lsb(v1(0.0)));
    let seir_levels = levels_lsb(&found, &t1, &t2, found.delta, ramp1_lsb)?;
    Ok(SimulatedOutcome {
        lsb_v,
        delta_lsb,
        delta_est_lsb: found.delta * ramp1_lsb.1,
        inl_error: inl_error(&found.inl, &truth)?,
        peak_error: peak_error(&found.inl, &truth)?,
        histogram_error: inl_error(&histogram_inl, &truth)?,
        against_histogram: inl_error(&found.inl, &histogram_inl)?,
        levels_against_histogram: inl_error(&seir_levels, &levels)?,
        interpolation_error_lsb: ramps.interpolation_error_v() / lsb_v,
        trends: ramps.trends(lsb_v),
        seir_inl: found.inl.clone(),
        truth,
        histogram_inl,
        seir_levels,
        histogram_levels: levels,
        ramp1_lsb,
        estimate: found,
        times: (t1, t2),
    })
}

/// SEIR's transition levels in LSB of the converter: eq. 5 and 6 with the estimate's coefficients
/// and the given `delta` (the estimate's own, or a changed one to show what a wrong offset does),
/// mapped through ramp 1's start and rise (`ramp1_lsb`).
pub fn levels_lsb(found: &Estimate, t1: &[Option<f64>], t2: &[Option<f64>], delta: f64, ramp1_lsb: (f64, f64)) -> Result<Vec<f64>, String> {
    let units = super::estimate::levels(&found.coefficients, t1, t2, delta)?;
    Ok(units.iter().map(|level| ramp1_lsb.0 + ramp1_lsb.1 * level).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramps(time_s: Vec<f64>, vramp_v: Vec<f64>) -> SimulatedRamps {
        SimulatedRamps { time_s, vramp_v, previous_from_s: 0.0, ramp1_from_s: 0.0, ramp2_from_s: 1.0, window_s: 1.0 }
    }

    #[test]
    fn interpolation_by_hand() {
        // points of v = t^2 at t = 0, 0.5, 1: halfway between the last two, 0.625 (true 0.5625)
        let r = ramps(vec![0.0, 0.5, 1.0], vec![0.0, 0.25, 1.0]);
        assert_eq!(r.at(0.0, 0.75), 0.625);
        // h^2/8 |v''| = 0.25 / 8 x 2 = 0.0625, the true error at the middle of a step
        assert!((r.interpolation_error_v() - 0.0625).abs() < 1e-12);
    }

    #[test]
    fn the_larger_second_difference_sets_the_error_in_either_order() {
        // slopes 0, 1, 1, 3 and 3, 1, 1, 0 over steps of 0.1: kinks of 10 and 20 per unit, the 20 first
        // or last; h^2/8 x 20 = 0.025
        let times = vec![0.0, 0.1, 0.2, 0.3, 0.4];
        for values in [vec![0.0, 0.0, 0.1, 0.2, 0.5], vec![0.0, 0.3, 0.4, 0.5, 0.5]] {
            let r = ramps(times.clone(), values);
            assert!((r.interpolation_error_v() - 0.025).abs() < 1e-12, "{}", r.interpolation_error_v());
        }
    }

    #[test]
    fn offset_trend_by_hand() {
        // ramp 2 = ramp 1 - 8 mV - 4.2 uV t under a bent ramp 1: the difference rises from 8.0000 to
        // 8.0042 mV across the window, 4.2 uV, or 0.2 LSB of 21 uV
        let ramp1 = |t: f64| 1.2 - 0.9 * t + 0.004 * t * t;
        let ramp2 = |t: f64| ramp1(t) - 8e-3 - 4.2e-6 * t;
        let trend = trend_lsb(ramp1, ramp2, 21e-6);
        assert!((trend - 0.2).abs() < 0.2e-6, "{trend}");
    }

    #[test]
    fn a_trend_changes_sign_with_the_order() {
        let ramp1 = |t: f64| 1.2 - 0.9 * t;
        let ramp2 = |t: f64| ramp1(t) - 8e-3 + 0.5e-6 * t;
        let (forward, backward) = (trend_lsb(ramp1, ramp2, 1e-6), trend_lsb(ramp2, ramp1, 1e-6));
        assert!((forward + 0.5).abs() < 1e-6 && (backward - 0.5).abs() < 1e-6, "{forward} {backward}");
    }

    #[test]
    fn a_constant_offset_has_no_trend() {
        let ramp1 = |t: f64| 1.2 - 0.9 * t + 0.004 * t * t;
        let trend = trend_lsb(ramp1, |t| ramp1(t) - 8e-3, 21e-6);
        assert!(trend.abs() < 1e-6, "{trend}");
    }

    /// A seir bench file: DIR high over the rising-Vd edges, 1 us each, from 0.5 us to the end; SEL
    /// rises halfway through the rising edge before the last falling-Vd edge. VRAMP falls by 1 V over each
    /// falling-Vd edge, plus `extra(k, tau)` on the k-th of them, tau from the edge's start.
    fn waveforms(dir: &Path, periods: usize, extra: impl Fn(usize, f64) -> f64) {
        let (step_s, edge_s) = (1e-9, 1e-6);
        let steps = ((0.5e-6 + 2.0 * periods as f64 * edge_s + 0.5e-6) / step_s) as usize;
        let sel_from_s = 0.5e-6 + (2.0 * periods as f64 - 1.5) * edge_s;
        let mut text = String::from(" time v(vramp) v(dir) v(sel)\n");
        for n in 0..=steps {
            let t = n as f64 * step_s;
            let since_s = t - 0.5e-6;
            let edge = if since_s < 0.0 { None } else { Some((since_s / edge_s + 1e-9).floor() as usize) };
            let tau = since_s - edge.unwrap_or(0) as f64 * edge_s;
            let (dir_v, vramp_v) = match edge {
                Some(e) if e % 2 == 0 && e < 2 * periods => (3.3, 1.0 + tau / edge_s),
                Some(e) if e < 2 * periods => (0.0, 2.0 - tau / edge_s + extra(e / 2, tau)),
                Some(_) => (3.3, 1.0),
                None => (0.0, 1.0),
            };
            let sel_v = if t >= sel_from_s { 3.3 } else { 0.0 };
            text.push_str(&format!(" {t:.15e} {vramp_v:.15e} {dir_v} {sel_v}\n"));
        }
        std::fs::create_dir_all(dir).unwrap();
        std::fs::write(dir.join(crate::bench::seir::WAVEFORMS), text).unwrap();
    }

    fn printed(report: &str, name: &str) -> f64 {
        let line = report.lines().find(|l| l.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name} in {report}"));
        line.split(" = ").nth(1).unwrap().parse().unwrap()
    }

    #[test]
    fn the_settling_figure_is_the_magnitude_either_side_of_the_limit() {
        // the last SEL-low edge (the third of four) rises by `built_in` LSB more than the second across
        // the window, and ramp 2 by 0.3 LSB less than a settled edge
        let lsb_v = 20e-6;
        let dir = std::env::temp_dir().join(format!("azuslope-seir-settling-{}", std::process::id()));
        for built_in in [0.021, -0.021, 0.019, -0.019] {
            let rise = |lsb: f64| lsb * lsb_v / 0.8e-6;
            waveforms(&dir, 4, |k, tau| match k {
                2 => rise(built_in) * tau,
                3 => -rise(0.3) * tau,
                _ => 0.0,
            });
            let ramps = SimulatedRamps::read(&dir, 3.3).unwrap_or_else(|e| panic!("{e}"));
            let report = ramps.trends(lsb_v).report();
            let (settling, signed) = (printed(&report, "settling_trend_lsb"), printed(&report, "settling_trend_signed_lsb"));
            assert!((signed - built_in).abs() < 1e-4 && settling == signed.abs(), "{report}");
            assert_eq!(settling > 0.02, built_in.abs() > 0.02, "{report}");
            assert!((printed(&report, "offset_trend_lsb") - (built_in + 0.3)).abs() < 1e-4, "{report}");
        }
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn a_garbled_file_or_one_without_an_earlier_sel_low_edge_fails() {
        let dir = std::env::temp_dir().join(format!("azuslope-seir-earlier-{}", std::process::id()));
        waveforms(&dir, 2, |_, _| 0.0);
        let err = SimulatedRamps::read(&dir, 3.3).unwrap_err().to_string();
        assert!(err.contains("seir.txt") && err.contains("no falling-Vd edge with SEL low before ramp 1"), "{err}");
        waveforms(&dir, 3, |_, _| 0.0);
        SimulatedRamps::read(&dir, 3.3).unwrap_or_else(|e| panic!("{e}"));
        let path = dir.join("seir.txt");
        let mut lines: Vec<String> = std::fs::read_to_string(&path).unwrap().lines().map(str::to_string).collect();
        lines[500] = " 4.99e-7 1.0.3 0 0".into();
        std::fs::write(&path, lines.join("\n") + "\n").unwrap();
        let err = SimulatedRamps::read(&dir, 3.3).unwrap_err().to_string();
        assert!(err.contains("seir.txt") && err.contains("`1.0.3`"), "{err}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn missing_or_garbled_waveforms_fail() {
        let dir = std::env::temp_dir().join(format!("azuslope-seir-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let err = SimulatedRamps::read(&dir, 3.3).unwrap_err().to_string();
        assert!(err.contains("seir.txt"), "{err}");
        std::fs::write(dir.join("seir.txt"), " time v(vramp) v(dir)\n 0 0 0\n 1e-6 0.1 0\n").unwrap();
        let err = SimulatedRamps::read(&dir, 3.3).unwrap_err().to_string();
        assert!(err.contains("v(sel)"), "{err}");
        std::fs::write(dir.join("seir.txt"), " time v(vramp) v(dir) v(sel)\n 0 0 0 0\n 1e-6 0.1 0 0\n").unwrap();
        let err = SimulatedRamps::read(&dir, 3.3).unwrap_err().to_string();
        assert!(err.contains("no ramp pair"), "{err}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn ramps_that_share_no_range_fail() {
        // ramp 1 from 0 to 1 V, ramp 2 from 2 to 3 V
        let r = SimulatedRamps { time_s: vec![0.0, 1.0, 2.0, 3.0], vramp_v: vec![0.0, 1.0, 2.0, 3.0], previous_from_s: 0.0, ramp1_from_s: 0.0, ramp2_from_s: 2.0, window_s: 1.0 };
        let case = Case::load(Path::new("tests/cases/seir/bow_8bit_1lsb.toml")).unwrap();
        let err = run(&case, &r).unwrap_err();
        assert!(err.contains("share no range"), "{err}");
    }
}
