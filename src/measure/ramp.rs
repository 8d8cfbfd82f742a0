use super::trace::{Crossing, Piece, crossings, value_at};
use super::wrdata::Wrdata;
use super::{MeasureError, figure_text};
use std::fmt;
use std::path::Path;

/// The file that the ramp bench's wrdata writes into its run folder.
pub const FILE_NAME: &str = "ramp.txt";
/// Fewest samples strictly inside a window that a least-squares line or peak is taken from (the
/// bench writes hundreds; fewer than this means a wrong time step or a cut file).
pub const MIN_WINDOW_SAMPLES: usize = 5;

/// The columns that the ramp bench writes, as ngspice-45's wrdata spells them.
pub const COLUMNS: [&str; 10] =
    ["time", "v(vop)", "v(vom)", "v(vramp)", "i(vdd)", "v(xdut.inp)", "v(xdut.inm)", "v(dir)", "v(sel)", "v(rst)"];

#[derive(Debug, Clone, PartialEq)]
pub struct RampFigures {
    pub slope_mismatch_pct: f64,
    pub deviation_pct: f64,
    pub offset_pct: f64,
    pub swing_v: f64,
    pub idd_ua: f64,
    pub cm_drift_v: f64,
    pub vramp_min_v: f64,
    pub vramp_max_v: f64,
    pub vramp_headroom_v: f64,
    pub ota_cm_min_v: f64,
    pub ota_cm_max_v: f64,
    /// The reset at ramp 1's start, of the slower of VOP and VOM: its time constant and the share of
    /// the excess it brought in that it keeps at the reset's end.
    pub reset_tau_s: f64,
    pub reset_memory: f64,
    /// Not printed: which edges were used and the parts of the figures, for tests and errors.
    pub fs_v: f64,
    pub deviation1_pct: f64,
    pub deviation2_pct: f64,
    pub ramp1_edge_s: (f64, f64),
    pub ramp2_edge_s: (f64, f64),
    pub rising_edge_s: (f64, f64),
    pub cm_instants_s: (f64, f64),
}

impl fmt::Display for RampFigures {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        for (name, value) in [
            ("slope_mismatch_pct", self.slope_mismatch_pct),
            ("deviation_pct", self.deviation_pct),
            ("offset_pct", self.offset_pct),
            ("swing_v", self.swing_v),
            ("idd_ua", self.idd_ua),
            ("cm_drift_v", self.cm_drift_v),
            ("vramp_min_v", self.vramp_min_v),
            ("vramp_max_v", self.vramp_max_v),
            ("vramp_headroom_v", self.vramp_headroom_v),
            // printed twice, least then greatest, so that a row with both limits judges both ends
            ("ota_cm_v", self.ota_cm_min_v),
            ("ota_cm_v", self.ota_cm_max_v),
            ("reset_tau_ns", self.reset_tau_s * 1e9),
            ("reset_memory_ppm", self.reset_memory * 1e6),
        ] {
            writeln!(f, "{name} = {}", figure_text(value))?;
        }
        Ok(())
    }
}

/// The excess below which a reset's decay is not read: smaller than this, the decade from 30 % to
/// 3 % of it comes near the simulator's tolerance.
pub const RESET_EXCESS_MIN_V: f64 = 5e-3;

/// A node's reset over [from_s, to_s]: the excess e(t) = v(t) - v(to_s) falls from its largest
/// magnitude E; tau is the time from the last |e| of 0.3 E to the last of 0.03 E over ln 10, and the
/// share of E kept at the end is 0.3 exp(-(to_s - t30) / tau), the exponential carried on, since 1e-6
/// of E lies far below the simulator's tolerance. Below 3 % of E the diode's level follows the
/// charge pump's current into it, which settles after DIR switches with a slower time constant: a
/// response that each period repeats, not a memory of the last, so it is left out here (the seir
/// bench's settling trend is what shows that nothing carries over). A decay whose 3 % point lies
/// within 3 tau of the end is not finished there, v(to_s) is not its level, and the share is 1.
pub fn reset_decay(time: &[f64], v: &[f64], from_s: f64, to_s: f64) -> Result<(f64, f64), String> {
    let end_v = value_at(time, v, to_s);
    let points: Vec<(f64, f64)> = time.iter().zip(v).filter(|(t, _)| **t >= from_s && **t <= to_s).map(|(t, v)| (*t, (v - end_v).abs())).collect();
    if points.len() < MIN_WINDOW_SAMPLES {
        return Err(format!("{} samples in the reset {:.3}-{:.3} us; at least {MIN_WINDOW_SAMPLES} needed", points.len(), from_s * 1e6, to_s * 1e6));
    }
    let excess = points.iter().map(|p| p.1).fold(0.0, f64::max);
    if !(excess >= RESET_EXCESS_MIN_V) {
        return Err(format!("the node moves {:.2} mV in the reset {:.3}-{:.3} us; its decay is read from {} mV", excess * 1e3, from_s * 1e6, to_s * 1e6, RESET_EXCESS_MIN_V * 1e3));
    }
    // the last time |e| falls through `level`, between the two samples around it
    let last_fall = |level: f64| -> f64 {
        let i = points.iter().rposition(|p| p.1 >= level).expect("the largest excess is at least every level below it");
        match points.get(i + 1) {
            Some(&(t1, e1)) => {
                let (t0, e0) = points[i];
                t0 + (e0 - level) / (e0 - e1) * (t1 - t0)
            }
            None => to_s,
        }
    };
    let (t30, t3) = (last_fall(0.3 * excess), last_fall(0.03 * excess));
    let tau = (t3 - t30) / std::f64::consts::LN_10;
    let memory = if t3 + 3.0 * tau > to_s || !(tau > 0.0) { 1.0 } else { 0.3 * (-(to_s - t30) / tau).exp() };
    Ok((tau, memory))
}

/// A digital input's level over a span.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Level {
    Low,
    High,
    /// It crosses vdd/2 inside the span.
    Mixed,
}

/// One edge of the triangle: the time between two DIR transitions.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edge {
    pub start_s: f64,
    pub end_s: f64,
    pub vd_rises: bool,
    /// SEL over the edge's window.
    pub sel: Level,
}

impl Edge {
    /// The central 90% of the edge in time.
    pub fn window(&self) -> (f64, f64) {
        let length_s = self.end_s - self.start_s;
        (self.start_s + 0.05 * length_s, self.end_s - 0.05 * length_s)
    }

    fn describe(&self) -> String {
        let kind = if self.vd_rises { "rising" } else { "falling" };
        let sel = match self.sel {
            Level::Low => "SEL low",
            Level::High => "SEL high",
            Level::Mixed => "SEL changes in the window",
        };
        format!("{kind} {:.3}-{:.3} us {sel}", self.start_s * 1e6, self.end_s * 1e6)
    }
}

/// SEL (or any digital trace) over [from_s, to_s].
fn level(time: &[f64], value: &[f64], threshold: f64, from_s: f64, to_s: f64) -> Level {
    let piece = Piece::new(time, value, from_s, to_s);
    if piece.points.iter().all(|p| p.1 > threshold) {
        Level::High
    } else if piece.points.iter().all(|p| p.1 <= threshold) {
        Level::Low
    } else {
        Level::Mixed
    }
}

/// The edges between successive DIR crossings; the partial edges before the first and after the
/// last crossing are not edges.
pub fn edges(time: &[f64], dir: &[f64], sel: &[f64], threshold: f64) -> Vec<Edge> {
    crossings(time, dir, threshold)
        .windows(2)
        .map(|pair| {
            let (start_s, end_s) = (pair[0].time_s, pair[1].time_s);
            let length_s = end_s - start_s;
            let sel = level(time, sel, threshold, start_s + 0.05 * length_s, end_s - 0.05 * length_s);
            Edge { start_s, end_s, vd_rises: pair[0].rising, sel }
        })
        .collect()
}

/// Index of ramp 1's edge: the last falling-Vd edge with SEL low whose next falling-Vd edge has SEL
/// high, with a rising-Vd edge before it.
pub fn ramp_pair(edges: &[Edge]) -> Option<usize> {
    (1..edges.len().saturating_sub(2))
        .rev()
        .find(|&i| !edges[i].vd_rises && edges[i].sel == Level::Low && edges[i + 2].sel == Level::High)
}

/// Measure DIR/ramp.txt at supply `vdd_v`.
pub fn measure(dir: &Path, vdd_v: f64) -> Result<RampFigures, MeasureError> {
    let path = dir.join(FILE_NAME);
    let data = Wrdata::read(&path)?;
    let fail = |reason: String| MeasureError::file(&path, None, reason);
    let [time, vop, vom, vramp, i_vdd, inp, inm, dir_v, sel, rst] = COLUMNS.map(|name| data.column(name));
    let (time, vop, vom, vramp, i_vdd, inp, inm, dir_v, sel, rst) =
        (time?, vop?, vom?, vramp?, i_vdd?, inp?, inm?, dir_v?, sel?, rst?);
    let threshold = vdd_v / 2.0;
    let vd: Vec<f64> = vop.iter().zip(vom).map(|(p, m)| p - m).collect();
    let vcm: Vec<f64> = vop.iter().zip(vom).map(|(p, m)| (p + m) / 2.0).collect();
    let ota_cm: Vec<f64> = inp.iter().zip(inm).map(|(p, m)| (p + m) / 2.0).collect();
    let supply_a: Vec<f64> = i_vdd.iter().map(|i| -i).collect();

    let edges = edges(time, dir_v, sel, threshold);
    let Some(i1) = ramp_pair(&edges) else {
        let found: Vec<String> = edges.iter().map(Edge::describe).collect();
        return Err(fail(format!(
            "too few edges (truncated, or wrong timing): needs a rising-Vd edge, then a falling-Vd edge with SEL low, \
             a rising edge and a falling-Vd edge with SEL high, each between two DIR crossings of {threshold} V; \
             found {} edge(s){}{}",
            edges.len(),
            if found.is_empty() { "" } else { ": " },
            found.join(", ")
        )));
    };
    let (rise, ramp1, after, ramp2) = (edges[i1 - 1], edges[i1], edges[i1 + 1], edges[i1 + 2]);
    for (name, edge) in [("the rising edge before ramp 1", rise), ("ramp 1", ramp1), ("ramp 2", ramp2)] {
        let (from_s, to_s) = edge.window();
        let inside = time.iter().filter(|&&t| t > from_s && t < to_s).count();
        if inside < MIN_WINDOW_SAMPLES {
            return Err(fail(format!(
                "{inside} samples inside the window of {name} ({:.3}-{:.3} us); at least {MIN_WINDOW_SAMPLES} needed",
                from_s * 1e6,
                to_s * 1e6
            )));
        }
    }
    let piece = |values: &[f64], (from_s, to_s): (f64, f64)| Piece::new(time, values, from_s, to_s);

    let s_rise = piece(&vd, rise.window()).line().slope_per_s;
    let s_fall = piece(&vd, ramp1.window()).line().slope_per_s;
    if !(s_rise > 0.0 && s_fall < 0.0) {
        return Err(fail(format!(
            "Vd slopes {:.4} V/us on the DIR-high edge {} and {:.4} V/us on the DIR-low edge {}: \
             Vd must rise while DIR is high and fall while it is low",
            s_rise * 1e-6,
            rise.describe(),
            s_fall * 1e-6,
            ramp1.describe()
        )));
    }
    let slope_mismatch_pct = (s_rise + s_fall).abs() / ((s_rise - s_fall) / 2.0) * 100.0;

    let ramp1_piece = piece(vramp, ramp1.window());
    let ramp2_piece = piece(vramp, ramp2.window());
    let fs_v = ramp1_piece.peak_to_peak();
    if fs_v <= 0.0 {
        return Err(fail(format!("FS is zero: v(vramp) is flat over the window of ramp 1 ({})", ramp1.describe())));
    }
    let deviation1_pct = ramp1_piece.max_deviation(&ramp1_piece.line()) / fs_v * 100.0;
    let deviation2_pct = ramp2_piece.max_deviation(&ramp2_piece.line()) / fs_v * 100.0;

    let length_s = (ramp1.end_s - ramp1.start_s).min(ramp2.end_s - ramp2.start_s);
    let (tau_from_s, tau_to_s) = (0.05 * length_s, 0.95 * length_s);
    let mean1_v = piece(vramp, (ramp1.start_s + tau_from_s, ramp1.start_s + tau_to_s)).mean();
    let mean2_v = piece(vramp, (ramp2.start_s + tau_from_s, ramp2.start_s + tau_to_s)).mean();
    // positive when ramp 2 lies below ramp 1
    let offset_pct = (mean1_v - mean2_v) / fs_v * 100.0;

    let period_s = (ramp1.start_s, after.end_s);
    let swing_v = piece(&vd, period_s).peak_to_peak();
    // the bench feeds IBIAS from the same supply, so it is in i(vdd)
    let idd_ua = piece(&supply_a, period_s).mean() * 1e6;

    let rst_crossings = crossings(time, rst, threshold);
    let Some(rst_end_s) = rst_crossings.iter().find(|c| !c.rising).map(|c| c.time_s) else {
        return Err(fail(format!("v(rst) never falls through {threshold} V: no RST pulse ends in the file")));
    };
    let last_s = time[time.len() - 1];
    if rst_end_s >= last_s {
        return Err(fail("the first RST pulse ends at the last row".into()));
    }
    let after_reset = piece(vramp, (rst_end_s, last_s));

    // the common mode is read where DIR rises, at the end of a falling-Vd edge: one edge after the
    // period's RST, away from its switching
    let ends_of_falling: Vec<f64> = crossings(time, dir_v, threshold)
        .iter()
        .filter(|c: &&Crossing| c.rising && c.time_s > rst_end_s)
        .map(|c| c.time_s)
        .collect();
    if ends_of_falling.len() < 2 {
        return Err(fail(format!(
            "{} end(s) of a falling-Vd edge after the first RST pulse ({:.3} us); cm_drift_v needs two",
            ends_of_falling.len(),
            rst_end_s * 1e6
        )));
    }
    let cm_instants_s = (ends_of_falling[0], ends_of_falling[ends_of_falling.len() - 1]);
    let cm_drift_v = value_at(time, &vcm, cm_instants_s.1) - value_at(time, &vcm, cm_instants_s.0);

    // ramp 1's reset: RST high from about the edge's start to its fall
    let Some(reset_s) = rst_crossings.windows(2).find(|w| w[0].rising && !w[1].rising && w[1].time_s > ramp1.start_s && w[1].time_s < ramp1.end_s).map(|w| (w[0].time_s, w[1].time_s)) else {
        return Err(fail(format!("no RST pulse ends in ramp 1 ({})", ramp1.describe())));
    };
    // the level is read where RST starts to fall, before the switches' charge lands on the nodes
    let Some(held_s) = crossings(time, rst, 0.95 * vdd_v).iter().filter(|c| !c.rising && c.time_s > reset_s.0 && c.time_s <= reset_s.1).map(|c| c.time_s).last() else {
        return Err(fail(format!("v(rst) does not fall through {:.3} V at the end of ramp 1's reset", 0.95 * vdd_v)));
    };
    let (mut reset_tau_s, mut reset_memory) = (0.0_f64, 0.0_f64);
    for (name, node) in [("v(vop)", vop), ("v(vom)", vom)] {
        let (tau, memory) = reset_decay(time, node, reset_s.0, held_s).map_err(|e| fail(format!("{name}: {e}")))?;
        reset_tau_s = reset_tau_s.max(tau);
        reset_memory = reset_memory.max(memory);
    }

    let (cm1, cm2) = (piece(&ota_cm, ramp1.window()), piece(&ota_cm, ramp2.window()));
    let vramp_max_v = after_reset.max();

    Ok(RampFigures {
        slope_mismatch_pct,
        deviation_pct: deviation1_pct.max(deviation2_pct),
        offset_pct,
        swing_v,
        idd_ua,
        cm_drift_v,
        vramp_min_v: after_reset.min(),
        vramp_max_v,
        vramp_headroom_v: vdd_v - vramp_max_v,
        ota_cm_min_v: cm1.min().min(cm2.min()),
        ota_cm_max_v: cm1.max().max(cm2.max()),
        reset_tau_s,
        reset_memory,
        fs_v,
        deviation1_pct,
        deviation2_pct,
        ramp1_edge_s: (ramp1.start_s, ramp1.end_s),
        ramp2_edge_s: (ramp2.start_s, ramp2.end_s),
        rising_edge_s: (rise.start_s, rise.end_s),
        cm_instants_s,
    })
}
