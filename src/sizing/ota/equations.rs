use crate::blocks::ota::{Mos, OtaParams};
use crate::device::{self, DeviceError, Mos as Kind, Table, Tables};
use crate::sizing::choice::Choice;
use crate::sizing::grid::{fingers, CC_SIDE_MAX_UM, FINGER_W_SIZING_MIN_UM};
use crate::spec::{Corner, Spec, SpecError};
use std::f64::consts::PI;

/// cap_cmim area and perimeter capacitance (SG13G2 Process Specification, Section 2.12 MIM Capacitor).
pub const CMIM_AREA_F_UM2: f64 = 1.5e-15;
pub const CMIM_PERIMETER_F_UM: f64 = 40e-18;
/// Finger ratios of the tail and the driver to the bias diode.
pub const TAIL_RATIO: u32 = 2;
pub const DRIVER_RATIO: u32 = 6;
/// The kit's shortest sg13_hv_nmos (Gat.a3): the output sink of the planted fault ota_output_short.
pub const SINK_L_MIN_UM: f64 = crate::tech::sg13g2::GAT_A3 as f64 / 1000.0;
/// Offset Delta of the finite-gain checks, as a fraction of FS: the 0.5 % that the offset row is centred on.
pub const DELTA_FS: f64 = 0.005;
/// |Vds| at which widths are set from the tt table (each device's operating point is then predicted per corner).
const VDS_SIZING_INPUT_V: f64 = 1.2;
const VDS_SIZING_LOAD_V: f64 = 0.8;
const VDS_SIZING_OUTPUT_V: f64 = 1.65;

/// The spec's expression of the finite-gain term: 4/(A + 2) x Voffset with Voffset = delta/2, here
/// written 4/(A + 2) x delta as the specification prints it (paper eq. 24), in ppm of FS.
pub fn finite_gain_spec_ppm(gain_db: f64, delta_fs: f64) -> f64 {
    let a = 10f64.powf(gain_db / 20.0);
    4.0 / (a + 2.0) * delta_fs * 1e6
}

/// The built stage's term: (1 + g)/(A + 1 + g) x delta with g = CIN/CF, in ppm of FS.
pub fn stage_gain_term_ppm(gain_db: f64, g: f64, delta_fs: f64) -> f64 {
    let a = 10f64.powf(gain_db / 20.0);
    (1.0 + g) / (a + 1.0 + g) * delta_fs * 1e6
}

/// Area term of cap_cmim at a cap corner: the kit's corner library scales it by 0.9 (bcs) and 1.1 (wcs).
pub fn cap_corner_factor(cap: &str) -> Option<f64> {
    match cap {
        "typ" => Some(1.0),
        "bcs" => Some(0.9),
        "wcs" => Some(1.1),
        _ => None,
    }
}

/// cap_cmim of a w x l plate at a cap corner, in F.
pub fn cmim_f(w_um: f64, l_um: f64, cap: &str) -> Option<f64> {
    Some(cap_corner_factor(cap)? * CMIM_AREA_F_UM2 * w_um * l_um + CMIM_PERIMETER_F_UM * 2.0 * (w_um + l_um))
}

/// The operating point of one corner that does not depend on Cc.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Operating {
    pub gain_db: f64,
    pub stage1_db: f64,
    pub stage2_db: f64,
    pub gm2_s: f64,
    pub gds2_s: f64,
    pub gds4_s: f64,
    pub gm6_s: f64,
    pub gds6_s: f64,
    pub gds7_s: f64,
    /// Output node: cload + CF CIN/(CF + CIN).
    pub c_out_f: f64,
    /// First-stage output X1: cgg of the sink.
    pub cx_f: f64,
    pub tail_a: f64,
    pub stage2_a: f64,
    pub vx1_v: f64,
    pub vtail_v: f64,
    /// |Vgs| of the bias diode MB (the gate of the tail and the driver).
    pub vgs_b_v: f64,
    /// |Vgs| and gm/ID of the input pair, gm/ID of the tail, sink and driver (saturation limits).
    pub vgs2_v: f64,
    pub gm_id2: f64,
    pub gm_id_t: f64,
    pub gm_id6: f64,
    pub gm_id7: f64,
}

/// Where the seir bench reads the ramps at one corner, as the ramp generator's sizing predicts them:
/// ramp 1's VRAMP from `v_start_v` to `v_end_v` over the window, ramp 2 below it by the offset.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct TrendWindow {
    pub corner: String,
    pub v_start_v: f64,
    pub v_end_v: f64,
    /// The offset between the ramps in LSB of the seir bench's model (SEIR_SPAN_LSB over the range
    /// that both ramps share).
    pub delta_lsb: f64,
    /// CIN/CF of the built plates
    pub g: f64,
}

/// The seir bench's 16-bit model spreads its 2^16 - 2 transition levels and 8 LSB of margin at
/// each end over the range that both ramps share.
pub const SEIR_SPAN_LSB: f64 = 65550.0;
/// Points over the window at which the trend's least-squares line is fitted.
const TREND_POINTS: usize = 21;

/// Predicted figures of one corner.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct CornerPrediction {
    pub corner: String,
    pub gain_db: f64,
    pub ugf_hz: f64,
    pub pm_deg: f64,
    /// Phase margin with the stage's own feedback factor CF/(CF + CIN)
    pub pm_stage_deg: f64,
    /// Gain with OUT at the ends of the window: window_min_v and vdd - window_headroom_v
    pub gain_window_lo_db: f64,
    pub gain_window_hi_db: f64,
    /// Gain with the output sink at SINK_L_MIN_UM (the planted fault ota_output_short)
    pub sink_short_gain_db: f64,
    /// The tilt of the offset between ramp 1 and ramp 2 across the seir bench's window that the
    /// gain's change with VRAMP's level gives (offset_trend_lsb), LSB of the model
    pub offset_trend_lsb: f64,
    /// Input common-mode range: where M1/M2 (low end) and the tail (high end) leave saturation.
    pub icmr_min_v: f64,
    pub icmr_max_v: f64,
    /// Output range: the lowest and highest OUT where the open-loop gain is at least output_gain_db_min.
    pub out_min_v: f64,
    pub out_max_v: f64,
    /// Slew of each edge and the smaller of the two, with what limits it.
    pub slew_rise_v_per_us: f64,
    pub slew_fall_v_per_us: f64,
    pub slew_v_per_us: f64,
    pub slew_limit: &'static str,
    pub operating: Operating,
}

/// UGF and phase margin with Miller capacitance `cc_f`; returns (ugf_hz, pm_deg).
/// p2 = gm6 Cc/(Cx Cout + Cc (Cx + Cout)): gm6/(Cout + Cx) once Cc is much larger than Cx, but a
/// plate of a few hundred fF is not, and the short form then puts p2 up to 50% high.
/// The UGF is where |beta A| = 1 (beta = 1 here) with p2 and z in: beta gm2/(2 pi Cc f) x sqrt(1 + (f/z)^2)/sqrt(1 + (f/p2)^2) = 1;
/// gm2/(2 pi Cc), its low-frequency asymptote, reads up to 40% high when p2 sits near the crossing.
pub fn ugf_pm(op: &Operating, cc_f: f64) -> (f64, f64) {
    ugf_pm_at(op, cc_f, 1.0)
}

/// As ugf_pm, for the loop gain beta A: the OTA inside a feedback network that returns `beta` of OUT
/// to its inverting input (1 for a follower, CF/(CF + CIN) in the switched-capacitor stage).
pub fn ugf_pm_at(op: &Operating, cc_f: f64, beta: f64) -> (f64, f64) {
    let f0 = beta * op.gm2_s / (2.0 * PI * cc_f);
    let p2 = op.gm6_s * cc_f / (2.0 * PI * (op.cx_f * op.c_out_f + cc_f * (op.cx_f + op.c_out_f)));
    let z = op.gm6_s / (2.0 * PI * cc_f);
    // |A| falls monotonically with f: bisection on ln f around f0
    let magnitude = |f: f64| f0 / f * (1.0 + (f / z).powi(2)).sqrt() / (1.0 + (f / p2).powi(2)).sqrt();
    let (mut lo, mut hi) = (f0.ln() - 12.0, f0.ln() + 12.0);
    for _ in 0..60 {
        let mid = 0.5 * (lo + hi);
        if magnitude(mid.exp()) > 1.0 {
            lo = mid;
        } else {
            hi = mid;
        }
    }
    let ugf = (0.5 * (lo + hi)).exp();
    (ugf, 90.0 - (ugf / p2).atan().to_degrees() - (ugf / z).atan().to_degrees())
}

fn lookup<T>(result: Result<T, DeviceError>, device: &str) -> Result<T, String> {
    result.map_err(|e| format!("{device}: {}", e.reason))
}

/// The operating point of `p` at one corner, from the tables of that corner's process.
pub fn operating(p: &OtaParams, spec: &Spec, corner: &Corner, tables: &Tables) -> Result<Operating, String> {
    let n = tables.get(Kind::Nmos, &corner.process).map_err(|e| e.to_string())?;
    let pm = tables.get(Kind::Pmos, &corner.process).map_err(|e| e.to_string())?;
    if n.temp_c != corner.temp_c || pm.temp_c != corner.temp_c {
        return Err(format!("tables are at {} C, corner {} at {} C", n.temp_c, corner.name, corner.temp_c));
    }
    let vdd = corner.vdd_v;
    let vcm = spec.ota.input_cm_mid_v();
    let vout = vdd / 2.0;
    let ib = p.ibias_a;
    let id_w = |i: f64, m: &Mos| i / m.w_um;
    // MB is a diode: |Vds| = |Vgs|
    let mut vgs_b = 1.0;
    for _ in 0..6 {
        vgs_b = lookup(pm.at_id_w(p.bias.l_um, id_w(ib, &p.bias), vgs_b), "MB")?.vgs_v;
    }
    let op7 = lookup(pm.at_vgs(p.driver.l_um, vgs_b, vdd - vout), "M7")?;
    let i7 = op7.id_w_a_um * p.driver.w_um;
    let op6 = lookup(n.at_id_w(p.sink.l_um, id_w(i7, &p.sink), vout), "M6")?;
    let vx1 = op6.vgs_v;
    let mut tail = ib * p.tail.ng as f64 / p.bias.ng as f64;
    let mut vds2 = VDS_SIZING_INPUT_V;
    // the first pass at |Vsb| = 0
    let mut vtail: f64 = vdd;
    let mut vds_t = 0.0;
    // the input pair's bulk is at VDD: |Vsb| = vdd - V(TAIL), which raises |Vgs2| (each pass cuts the error to about 0.4)
    let input_at = |tail: f64, vds2: f64, vtail: f64| lookup(tables.at_id_w_vsb(Kind::Pmos, &corner.process, p.input.l_um, id_w(tail / 2.0, &p.input), vds2, (vdd - vtail).max(0.0)), "M2");
    for _ in 0..12 {
        let op2 = input_at(tail, vds2, vtail)?;
        vtail = vcm + op2.vgs_v;
        vds2 = vtail - vx1;
        vds_t = vdd - vtail;
        tail = lookup(pm.at_vgs(p.tail.l_um, vgs_b, vds_t), "MT")?.id_w_a_um * p.tail.w_um;
    }
    let op2 = input_at(tail, vds2, vtail)?;
    let op4 = lookup(n.at_id_w(p.load.l_um, id_w(tail / 2.0, &p.load), vx1), "M4")?;
    let op_t = lookup(pm.at_vgs(p.tail.l_um, vgs_b, vds_t), "MT")?;
    // saturation: |Vds| at least 2/(gm/ID) (Vdsat in strong inversion, a few kT/q in weak)
    for (name, vds, gm_id) in [("MT", vds_t, op_t.gm_id_v), ("M2", vds2, op2.gm_id_v), ("M4", vx1, op4.gm_id_v), ("M6", vout, op6.gm_id_v), ("M7", vdd - vout, op7.gm_id_v)] {
        if vds < 2.0 / gm_id {
            return Err(format!("{name} |Vds| {vds:.3} V below 2/(gm/ID) = {:.3} V", 2.0 / gm_id));
        }
    }
    let half = tail / 2.0;
    let (gm2, gds2, gds4) = (op2.gm_id_v * half, op2.gds_id_v * half, op4.gds_id_v * half);
    let (gm6, gds6, gds7) = (op6.gm_id_v * i7, op6.gds_id_v * i7, op7.gds_id_v * i7);
    let stage1 = gm2 / (gds2 + gds4);
    let stage2 = gm6 / (gds6 + gds7);
    let cx = op6.cgg_w_f_um * p.sink.w_um;
    let (cf, cin) = (spec.ota.cf_pf * 1e-12, spec.ota.cin_pf * 1e-12);
    let db = |x: f64| 20.0 * x.log10();
    Ok(Operating {
        gain_db: db(stage1 * stage2),
        stage1_db: db(stage1),
        stage2_db: db(stage2),
        gm2_s: gm2,
        gds2_s: gds2,
        gds4_s: gds4,
        gm6_s: gm6,
        gds6_s: gds6,
        gds7_s: gds7,
        c_out_f: spec.cload_pf * 1e-12 + cf * cin / (cf + cin),
        cx_f: cx,
        tail_a: tail,
        stage2_a: i7,
        vx1_v: vx1,
        vtail_v: vtail,
        vgs_b_v: vgs_b,
        vgs2_v: op2.vgs_v,
        gm_id2: op2.gm_id_v,
        gm_id_t: op_t.gm_id_v,
        gm_id6: op6.gm_id_v,
        gm_id7: op7.gm_id_v,
    })
}

/// Input common-mode range (icmr_min_v, icmr_max_v) of `p` at one corner, from its operating point.
/// At each end V(TAIL) is fixed by the saturation limit, and |Vgs2| is taken at that end's |Vsb|
/// (vdd - V(TAIL)) and |Vds| (the tables' lowest |Vds| where the limit lies below it).
pub fn icmr(p: &OtaParams, corner: &Corner, tables: &Tables, op: &Operating) -> Result<(f64, f64), String> {
    let n = tables.get(Kind::Nmos, &corner.process).map_err(|e| e.to_string())?;
    let pm = tables.get(Kind::Pmos, &corner.process).map_err(|e| e.to_string())?;
    let vdd = corner.vdd_v;
    // N1 sits at the Vgs of the diode M3, which carries half the tail current
    let mut vn1 = op.vx1_v;
    for _ in 0..6 {
        vn1 = lookup(n.at_id_w(p.load.l_um, op.tail_a / 2.0 / p.load.w_um, vn1), "M3")?.vgs_v;
    }
    let vgs2 = |vtail: f64, vds2: f64| -> Result<f64, String> {
        let vds2 = vds2.clamp(pm.vds_v[0], *pm.vds_v.last().unwrap());
        Ok(lookup(tables.at_id_w_vsb(Kind::Pmos, &corner.process, p.input.l_um, op.tail_a / 2.0 / p.input.w_um, vds2, vdd - vtail), "M2")?.vgs_v)
    };
    // icmr_min = V(TAIL) - |Vgs2| with V(TAIL) = max(V(N1), V(X1)) + 2/(gm/ID)2: M1/M2 at their saturation limit
    let vtail_low = vn1.max(op.vx1_v) + 2.0 / op.gm_id2;
    let icmr_min = vtail_low - vgs2(vtail_low, 2.0 / op.gm_id2)?;
    // icmr_max = V(TAIL) - |Vgs2| with V(TAIL) = vdd - 2/(gm/ID)T: the tail at its saturation limit
    let vtail_high = vdd - 2.0 / op.gm_id_t;
    let icmr_max = vtail_high - vgs2(vtail_high, vtail_high - op.vx1_v)?;
    Ok((icmr_min, icmr_max))
}

/// Step of the predicted output-range scan, V (the ota_swing deck steps 20 mV).
pub const SWING_STEP_V: f64 = 0.01;

/// Predicted open-loop DC gain of `p` with OUT at `vout_v` (input at the middle of the input range,
/// as in ota_swing), dB: gm2/(gds2 + gds4) x gm6/(gds6 + gds7), each device at its own |Vds|. The
/// driver carries what MB's |Vgs| gives at its |Vds|; the sink carries that current, which sets X1;
/// the first stage keeps the tail current and V(TAIL) of `op` (OUT at vdd/2), with M2 at |Vds| =
/// V(TAIL) - V(X1) and M4 at V(X1). A device above the tables' highest |Vds| is taken there, where
/// its gds is at least as large as further up; below their lowest |Vds| the lookup fails.
pub fn out_gain_db(p: &OtaParams, corner: &Corner, tables: &Tables, op: &Operating, vout_v: f64) -> Result<f64, String> {
    let n = tables.get(Kind::Nmos, &corner.process).map_err(|e| e.to_string())?;
    let pm = tables.get(Kind::Pmos, &corner.process).map_err(|e| e.to_string())?;
    let vdd = corner.vdd_v;
    // |Vds| in a table: at most its highest; up to 1 nV below its lowest (vdd - OUT's rounding) at the lowest
    let within = |vds: f64, t: &Table| {
        let (lo, hi) = (t.vds_v[0], *t.vds_v.last().unwrap());
        if vds < lo && vds > lo - 1e-9 { lo } else { vds.min(hi) }
    };
    let op7 = lookup(pm.at_vgs(p.driver.l_um, op.vgs_b_v, within(vdd - vout_v, pm)), "M7")?;
    let i7 = op7.id_w_a_um * p.driver.w_um;
    let op6 = lookup(n.at_id_w(p.sink.l_um, i7 / p.sink.w_um, within(vout_v, n)), "M6")?;
    let vx1 = op6.vgs_v;
    let half_w = |m: &Mos| op.tail_a / 2.0 / m.w_um;
    let vds2 = within(op.vtail_v - vx1, pm);
    let op2 = lookup(tables.at_id_w_vsb(Kind::Pmos, &corner.process, p.input.l_um, half_w(&p.input), vds2, (vdd - op.vtail_v).max(0.0)), "M2")?;
    let op4 = lookup(n.at_id_w(p.load.l_um, half_w(&p.load), within(vx1, n)), "M4")?;
    let stage1 = op2.gm_id_v / (op2.gds_id_v + op4.gds_id_v);
    let stage2 = op6.gm_id_v / (op6.gds_id_v + op7.gds_id_v);
    Ok(20.0 * (stage1 * stage2).log10())
}

/// Output range (out_min_v, out_max_v) of `p` at one corner: the lowest and highest OUT at which the
/// predicted open-loop gain (out_gain_db) is at least `gain_db_min` (the specification's
/// output_gain_db_min). The scan steps SWING_STEP_V outward from vdd/2 and interpolates linearly in
/// dB between the last step at or above the threshold and the first below it. The tables end at
/// |Vds| = 0.1 V: where the sink (low end) or the driver (high end) reaches that |Vds| with the gain
/// still at or above the threshold, the end is put there, a bound (the range reaches at least that far).
/// A gain below the threshold with OUT at vdd/2 leaves no range: an error.
pub fn swing(p: &OtaParams, corner: &Corner, tables: &Tables, op: &Operating, gain_db_min: f64) -> Result<(f64, f64), String> {
    let n = tables.get(Kind::Nmos, &corner.process).map_err(|e| e.to_string())?;
    let pm = tables.get(Kind::Pmos, &corner.process).map_err(|e| e.to_string())?;
    let vdd = corner.vdd_v;
    let mid = vdd / 2.0;
    let gain = |v: f64| -> Result<f64, String> {
        let g = out_gain_db(p, corner, tables, op, v)?;
        if g.is_finite() { Ok(g) } else { Err(format!("predicted gain with OUT at {v:.3} V is {g}")) }
    };
    let g_mid = gain(mid)?;
    // a NaN threshold is never reached
    if !(g_mid >= gain_db_min) {
        return Err(format!("predicted gain {g_mid:.2} dB with OUT at vdd/2 = {mid} V is below output_gain_db_min = {gain_db_min} dB: no output range"));
    }
    // sign: -1 towards VSS, +1 towards VDD
    let end = |edge: f64, sign: f64| -> Result<f64, String> {
        if sign * (edge - mid) <= 0.0 {
            return Err(format!("the tables' lowest |Vds| puts OUT's end {edge:.3} V on the other side of vdd/2 = {mid} V"));
        }
        let (mut v_in, mut g_in) = (mid, g_mid);
        for k in 1.. {
            let v = mid + sign * k as f64 * SWING_STEP_V;
            let v = if sign * (v - edge) >= 0.0 { edge } else { v };
            let g = gain(v)?;
            if g < gain_db_min {
                return Ok(v_in + (g_in - gain_db_min) / (g_in - g) * (v - v_in));
            }
            if v == edge {
                return Ok(edge);
            }
            (v_in, g_in) = (v, g);
        }
        unreachable!()
    };
    // the sink (low end) and the driver (high end) at the tables' lowest |Vds|
    Ok((end(n.vds_v[0], -1.0)?, end(vdd - pm.vds_v[0], 1.0)?))
}

/// Predicted slew of each edge, the smaller of the two and what limits it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Slew {
    pub rise_v_per_us: f64,
    pub fall_v_per_us: f64,
    pub v_per_us: f64,
    pub limit: &'static str,
}

/// Slew of `p` at one corner with Miller capacitance `cc_f`, the OTA a follower loaded by Cout.
pub fn slew(p: &OtaParams, corner: &Corner, tables: &Tables, op: &Operating, cc_f: f64) -> Result<Slew, String> {
    let n = tables.get(Kind::Nmos, &corner.process).map_err(|e| e.to_string())?;
    let vout = corner.vdd_v / 2.0;
    let load = op.c_out_f + cc_f;
    // the first stage gives Cc at most the tail current: Itail/Cc on both edges
    let tail_cc = op.tail_a / cc_f;
    // rising, X1 pulled low, the sink off: the driver charges Cout and Cc, I7/(Cout + Cc)
    let driver = op.stage2_a / load;
    // falling, X1 pulled up to TAIL at most: (I6max - I7)/(Cout + Cc), I6max at |Vgs| = V(TAIL), or at the
    // table's highest |Vgs| when TAIL is above it (a lower bound of I6max)
    let (gm_id_lo, _) = n.gm_id_range(p.sink.l_um, vout).map_err(|e| format!("M6: {}", e.reason))?;
    let top = lookup(n.at(p.sink.l_um, gm_id_lo, vout), "M6")?;
    let sink_point = if op.vtail_v >= top.vgs_v { top } else { lookup(n.at_vgs(p.sink.l_um, op.vtail_v, vout), "M6")? };
    let sink = (sink_point.id_w_a_um * p.sink.w_um - op.stage2_a).max(0.0) / load;
    let (rise, rise_limit) = if driver < tail_cc { (driver, "rising edge: driver current into Cout + Cc") } else { (tail_cc, "rising edge: tail current into Cc") };
    let (fall, fall_limit) = if sink < tail_cc { (sink, "falling edge: sink current into Cout + Cc") } else { (tail_cc, "falling edge: tail current into Cc") };
    let (v_per_us, limit) = if rise <= fall { (rise, rise_limit) } else { (fall, fall_limit) };
    Ok(Slew { rise_v_per_us: rise * 1e-6, fall_v_per_us: fall * 1e-6, v_per_us: v_per_us * 1e-6, limit })
}

/// The tilt of the offset between ramp 1 and ramp 2 across `w`, in LSB of the model. VRAMP =
/// ideal - (1 + g) E(VRAMP) with dE/dV = 1/A(V), the gain at VRAMP's level, so ramp 2, Delta lower,
/// carries (1 + g) Delta/A(V) less error than ramp 1: the offset ramp 1 - ramp 2 is Delta (1 - (1 + g)/A(V))
/// and its trend is -(1 + g) Delta times the slope of 1/A over the window (A from out_gain_db, the
/// window's time mapped to VRAMP linearly). Positive when the offset grows across the window, as the
/// seir bench prints offset_trend_lsb.
pub fn offset_trend_lsb(p: &OtaParams, corner: &Corner, tables: &Tables, op: &Operating, w: &TrendWindow) -> Result<f64, String> {
    if !(w.v_start_v.is_finite() && w.v_end_v.is_finite() && w.delta_lsb.is_finite() && w.g.is_finite()) {
        return Err(format!("window of corner {} is not a number: {w:?}", w.corner));
    }
    let gains_db = (0..TREND_POINTS)
        .map(|k| out_gain_db(p, corner, tables, op, w.v_start_v + k as f64 / (TREND_POINTS - 1) as f64 * (w.v_end_v - w.v_start_v)))
        .collect::<Result<Vec<f64>, String>>()?;
    trend_of_gains(&gains_db, w.delta_lsb, w.g).map_err(|e| format!("corner {}: {e}", w.corner))
}

/// -(1 + g) Delta times the least-squares slope of 1/A over the window, from the gains (dB) at
/// evenly spaced points from its start to its end: the offset's trend, in Delta's unit.
pub fn trend_of_gains(gains_db: &[f64], delta: f64, g: f64) -> Result<f64, String> {
    let n = gains_db.len();
    if n < 2 {
        return Err(format!("{n} gains: a trend needs at least two"));
    }
    let (mut sx, mut sy, mut sxx, mut sxy) = (0.0, 0.0, 0.0, 0.0);
    for (k, gain_db) in gains_db.iter().enumerate() {
        let x = k as f64 / (n - 1) as f64;
        let y = 10f64.powf(-gain_db / 20.0);
        sx += x;
        sy += y;
        sxx += x * x;
        sxy += x * y;
    }
    let slope = (n as f64 * sxy - sx * sy) / (n as f64 * sxx - sx * sx);
    let trend = -(1.0 + g) * delta * slope;
    if trend.is_finite() { Ok(trend) } else { Err(format!("predicted offset trend is {trend}")) }
}

/// Predicted figures of `p` at one corner. The equations leave out the drain junction and overlap
/// capacitances, Cc's bottom-plate parasitic, the mirror pole at N1 and the gmb of every device.
pub fn predict_corner(p: &OtaParams, spec: &Spec, corner: &Corner, tables: &Tables, window: &TrendWindow) -> Result<CornerPrediction, String> {
    let at = |e: String| format!("corner {}: {e}", corner.name);
    if window.corner != corner.name {
        return Err(at(format!("the trend window is corner {}'s", window.corner)));
    }
    let op = operating(p, spec, corner, tables).map_err(at)?;
    let cc = cmim_f(p.cc_w_um, p.cc_l_um, &corner.cap).ok_or_else(|| at(format!("cap corner '{}'", corner.cap)))?;
    let (ugf_hz, pm_deg) = ugf_pm(&op, cc);
    let (_, pm_stage_deg) = ugf_pm_at(&op, cc, stage_beta(spec));
    let gain_window_lo_db = out_gain_db(p, corner, tables, &op, spec.ota.window_min_v).map_err(at)?;
    let gain_window_hi_db = out_gain_db(p, corner, tables, &op, corner.vdd_v - spec.ota.window_headroom_v).map_err(at)?;
    let sink_short_gain_db = sink_min_gain_db(p, spec, corner, tables)?;
    let offset_trend_lsb = offset_trend_lsb(p, corner, tables, &op, window).map_err(at)?;
    let (icmr_min_v, icmr_max_v) = icmr(p, corner, tables, &op).map_err(at)?;
    let (out_min_v, out_max_v) = swing(p, corner, tables, &op, spec.ota.output_gain_db_min).map_err(at)?;
    let s = slew(p, corner, tables, &op, cc).map_err(at)?;
    Ok(CornerPrediction {
        corner: corner.name.clone(),
        gain_db: op.gain_db,
        ugf_hz,
        pm_deg,
        pm_stage_deg,
        gain_window_lo_db,
        gain_window_hi_db,
        sink_short_gain_db,
        offset_trend_lsb,
        icmr_min_v,
        icmr_max_v,
        out_min_v,
        out_max_v,
        slew_rise_v_per_us: s.rise_v_per_us,
        slew_fall_v_per_us: s.fall_v_per_us,
        slew_v_per_us: s.v_per_us,
        slew_limit: s.limit,
        operating: op,
    })
}

/// The gain of `p` at one corner with its output sink at SINK_L_MIN_UM, the planted fault
/// ota_output_short. The search holds it to sink_short_gain_db_max, so that the output sink keeps
/// enough of the gain for its shortening to fail the gain row; the design is sized for its own
/// figures first and this only bounds how much gain may sit elsewhere.
pub fn sink_min_gain_db(p: &OtaParams, spec: &Spec, corner: &Corner, tables: &Tables) -> Result<f64, String> {
    let at = |e: String| format!("corner {} (sink at {SINK_L_MIN_UM} um): {e}", corner.name);
    let mut fault = p.clone();
    fault.sink.l_um = SINK_L_MIN_UM;
    let gain_db = operating(&fault, spec, corner, tables).map_err(at)?.gain_db;
    if !gain_db.is_finite() {
        return Err(at(format!("predicted gain_db is {gain_db}")));
    }
    Ok(gain_db)
}

/// Predicted figures of `p` at every corner of the specification, with each corner's trend window.
pub fn predict(p: &OtaParams, spec: &Spec, tables: &Tables, windows: &[TrendWindow]) -> Result<Vec<CornerPrediction>, String> {
    spec.corners
        .iter()
        .map(|corner| {
            let window = windows.iter().find(|w| w.corner == corner.name).ok_or_else(|| format!("corner {}: no trend window", corner.name))?;
            predict_corner(p, spec, corner, tables, window)
        })
        .collect()
}

/// The switched-capacitor stage's feedback factor CF/(CF + CIN).
pub fn stage_beta(spec: &Spec) -> f64 {
    spec.ota.cf_pf / (spec.ota.cf_pf + spec.ota.cin_pf)
}

/// The corner with the least value of `figure` (the first of equal ones).
pub fn worst<'a>(corners: &'a [CornerPrediction], figure: impl Fn(&CornerPrediction) -> f64) -> Option<&'a CornerPrediction> {
    corners.iter().fold(None, |worst: Option<&CornerPrediction>, c| match worst {
        Some(w) if figure(w) <= figure(c) => Some(w),
        _ => Some(c),
    })
}

/// The devices of a choice, sized from the tt table (or the first process of the specification).
pub fn params_for(choice: &Choice, spec: &Spec, table_n: &Table, table_p: &Table) -> Result<OtaParams, String> {
    let ib = spec.ota.ibias_ua * 1e-6;
    let width = |t: &Table, l: f64, gm_id: f64, vds: f64, i: f64, name: &str| -> Result<f64, String> {
        Ok(i / lookup(t.at(l, gm_id, vds), name)?.id_w_a_um)
    };
    let w_bias = width(table_p, choice.l_mirror_um, choice.gm_id_mirror, VDS_SIZING_OUTPUT_V, ib, "MB")?;
    let bias = fingers(w_bias.max(FINGER_W_SIZING_MIN_UM), choice.l_mirror_um);
    let mirror = |ratio: u32| Mos { w_um: bias.finger_w_um() * (bias.ng * ratio) as f64, l_um: bias.l_um, ng: bias.ng * ratio };
    let tail_a = ib * TAIL_RATIO as f64;
    let stage2_a = ib * DRIVER_RATIO as f64;
    let input = width(table_p, choice.l_input_um, choice.gm_id_input, VDS_SIZING_INPUT_V, tail_a / 2.0, "M2")?;
    let load = width(table_n, choice.l_load_um, choice.gm_id_load, VDS_SIZING_LOAD_V, tail_a / 2.0, "M4")?;
    let sink = width(table_n, choice.l_sink_um, choice.gm_id_sink, VDS_SIZING_OUTPUT_V, stage2_a, "M6")?;
    Ok(OtaParams {
        ibias_a: ib,
        bias,
        tail: mirror(TAIL_RATIO),
        input: fingers(input.max(FINGER_W_SIZING_MIN_UM), choice.l_input_um),
        load: fingers(load.max(FINGER_W_SIZING_MIN_UM), choice.l_load_um),
        sink: fingers(sink.max(FINGER_W_SIZING_MIN_UM), choice.l_sink_um),
        driver: mirror(DRIVER_RATIO),
        cc_w_um: CC_SIDE_MAX_UM,
        cc_l_um: CC_SIDE_MAX_UM,
    })
}

/// Gate area of every device plus the Cc plate.
pub fn area_um2(p: &OtaParams) -> f64 {
    let gate = |m: &Mos| m.w_um * m.l_um;
    gate(&p.bias) + gate(&p.tail) + 2.0 * gate(&p.input) + 2.0 * gate(&p.load) + gate(&p.sink) + gate(&p.driver) + p.cc_w_um * p.cc_l_um
}

/// The trend windows of every corner, from the ramp generator's sizing at nominal IBIAS.
pub fn trend_windows(spec: &Spec, tables: &Tables) -> Result<Vec<TrendWindow>, SpecError> {
    let ramp = crate::sizing::rampgen::size(spec, tables)?;
    Ok(crate::sizing::rampgen::trend_windows(&ramp, spec))
}

/// Loads the committed tables for the specification's kit and processes.
pub fn tables_for(spec: &Spec) -> Result<Tables, SpecError> {
    let processes: Vec<&str> = spec.corners.iter().map(|c| c.process.as_str()).collect();
    if spec.kit != device::KIT {
        return Err(SpecError { file: spec.path.clone(), key: "kit".into(), value: spec.kit.clone(), reason: format!("no device tables for this kit (azuslope has {})", device::KIT) });
    }
    Tables::load_dir(&device::data_dir(), &spec.kit, &processes).map_err(|e| SpecError {
        file: spec.path.clone(),
        key: "kit".into(),
        value: spec.kit.clone(),
        reason: format!("device table can't be used: {e}"),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn stage_term_hand_check() {
        // (1+g)/(A+1+g) x Delta = 5.0 ppm at g = 1, A = 66 dB, Delta = 0.5% FS
        assert!((stage_gain_term_ppm(66.0, 1.0, DELTA_FS) - 5.0).abs() < 0.05, "{}", stage_gain_term_ppm(66.0, 1.0, DELTA_FS));
    }

    #[test]
    fn spec_expression_hand_check() {
        // the specification's 4/(A+2) x 0.5% at 66.0 dB is 10.0 ppm
        assert!((finite_gain_spec_ppm(66.0, DELTA_FS) - 10.0).abs() < 0.05, "{}", finite_gain_spec_ppm(66.0, DELTA_FS));
        // the stretch row (<= 10 ppm) needs A >= 66.01 dB: just past each side of the limit
        assert!(finite_gain_spec_ppm(66.01, DELTA_FS) > 10.0);
        assert!(finite_gain_spec_ppm(66.02, DELTA_FS) < 10.0);
        // the stage's term is half the specification's expression at g = 1
        assert!((2.0 * stage_gain_term_ppm(80.0, 1.0, DELTA_FS) - finite_gain_spec_ppm(80.0, DELTA_FS)).abs() < 1e-9);
    }

    #[test]
    fn phase_margin_at_a_feedback_factor_is_that_of_a_smaller_gm2() {
        // beta scales the loop's gm2/(2 pi Cc); p2 and z stay, so beta = 0.5 is the follower with gm2 halved
        let (ugf, pm) = ugf_pm_at(&op(50e-6, 300e-6, 5.5e-12), 2e-12, 0.5);
        let (ugf_half, pm_half) = ugf_pm(&op(25e-6, 300e-6, 5.5e-12), 2e-12);
        assert!((ugf - ugf_half).abs() < 1e-3 && (pm - pm_half).abs() < 1e-9, "{ugf} {pm}");
        // less feedback, more margin
        assert!(pm > ugf_pm(&op(50e-6, 300e-6, 5.5e-12), 2e-12).1);
    }

    #[test]
    fn trend_of_gains_by_hand() {
        // 1/A from 2e-4 to 1e-4 straight across the window (74.0 to 80.0 dB): slope -1e-4, so the
        // offset grows by (1 + g) Delta 1e-4 = 1.5 x 372 x 1e-4 = 0.0558 LSB
        let gains: Vec<f64> = (0..21).map(|k| -20.0 * (2e-4 - 1e-4 * k as f64 / 20.0).log10()).collect();
        let trend = trend_of_gains(&gains, 372.0, 0.5).unwrap();
        assert!((trend - 0.0558).abs() < 1e-9, "{trend}");
        // the same gains in the other order: the offset shrinks as much
        let reversed: Vec<f64> = gains.iter().rev().cloned().collect();
        assert!((trend_of_gains(&reversed, 372.0, 0.5).unwrap() + 0.0558).abs() < 1e-9);
        // a flat gain gives no trend, at any level
        assert!(trend_of_gains(&[80.0; 11], 372.0, 0.5).unwrap().abs() < 1e-12);
        // one gain, a NaN gain or a NaN offset fail
        assert!(trend_of_gains(&[80.0], 372.0, 0.5).is_err());
        assert!(trend_of_gains(&[80.0, f64::NAN, 79.0], 372.0, 0.5).is_err());
        assert!(trend_of_gains(&[80.0, 79.0], f64::NAN, 0.5).is_err());
    }

    #[test]
    fn cmim_capacitance_of_a_plate() {
        // 36 x 36 um: 1.5 fF/um2 x 1296 um2 + 40 aF/um x 144 um = 1944 fF + 5.76 fF
        assert!((cmim_f(36.0, 36.0, "typ").unwrap() - 1949.76e-15).abs() < 1e-18);
        assert!((cmim_f(36.0, 36.0, "wcs").unwrap() - (1.1 * 1944e-15 + 5.76e-15)).abs() < 1e-18);
        assert!((cmim_f(36.0, 36.0, "bcs").unwrap() - (0.9 * 1944e-15 + 5.76e-15)).abs() < 1e-18);
        assert!(cmim_f(36.0, 36.0, "nocap").is_none());
    }

    fn corner(name: &str, gain: f64) -> CornerPrediction {
        let op = Operating { gain_db: gain, ..Default::default() };
        CornerPrediction { corner: name.into(), gain_db: gain, operating: op, ..Default::default() }
    }

    #[test]
    fn worst_corner_in_both_orders() {
        let a = [corner("tt", 76.0), corner("ss", 74.0)];
        let b = [corner("ss", 74.0), corner("tt", 76.0)];
        assert_eq!(worst(&a, |c| c.gain_db).unwrap().corner, "ss");
        assert_eq!(worst(&b, |c| c.gain_db).unwrap().corner, "ss");
        assert!(worst(&[], |c| c.gain_db).is_none());
    }

    /// An operating point with Cx = 0, where p2 = gm6/(2 pi Cout).
    fn op(gm2: f64, gm6: f64, c_out: f64) -> Operating {
        Operating { gain_db: 80.0, gm2_s: gm2, gm6_s: gm6, c_out_f: c_out, ..Default::default() }
    }

    #[test]
    fn phase_margin_by_hand() {
        // gm2 = 50 uS, gm6 = 300 uS, Cc = 2 pF, Cout = 5.5 pF: gm2/(2 pi Cc) = 3.979 MHz, p2 = 8.681 MHz,
        // z = 23.87 MHz; |A| = 1 at 3.7035 MHz; PM = 90 - atan(3.7035/8.681) - atan(3.7035/23.87) = 58.08 deg
        let (ugf, pm) = ugf_pm(&op(50e-6, 300e-6, 5.5e-12), 2e-12);
        assert!((ugf - 3.7035e6).abs() < 1e2, "{ugf}");
        assert!((pm - 58.078).abs() < 0.01, "{pm}");
        // a larger Cc: lower UGF, more margin
        let (ugf2, pm2) = ugf_pm(&op(50e-6, 300e-6, 5.5e-12), 4e-12);
        assert!(ugf2 < ugf && pm2 > pm);
    }

    fn spec() -> Spec {
        Spec::load(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("specs/rampgen.toml")).unwrap()
    }

    /// A fixed hand-picked OTA for the equation tests, not the committed design.
    fn hand_picked_ota() -> OtaParams {
        let m = |w_um, l_um, ng| Mos { w_um, l_um, ng };
        OtaParams {
            ibias_a: 5e-6,
            bias: m(3.34, 1.0, 1),
            tail: m(6.68, 1.0, 2),
            input: m(3.085, 0.5, 1),
            load: m(2.0, 0.5, 1),
            sink: m(24.48, 2.0, 6),
            driver: m(20.04, 1.0, 6),
            cc_w_um: 32.33,
            cc_l_um: 15.0,
        }
    }

    #[test]
    fn icmr_ends_by_hand() {
        let spec = spec();
        let corner = &spec.corners[0];
        let tables = tables_for(&spec).unwrap();
        let op = Operating { vx1_v: 0.8, gm_id2: 8.0, gm_id_t: 6.0, tail_a: 10e-6, ..Default::default() };
        let (lo, hi) = icmr(&hand_picked_ota(), corner, &tables, &op).unwrap();
        let id_w = 5e-6 / 3.085;
        let vgs_at = |vsb: f64, vds: f64| tables.get_at(Kind::Pmos, "tt", vsb).unwrap().at_id_w(0.5, id_w, vds).unwrap().vgs_v;
        // high end: V(TAIL) = 3.3 - 2/6 = 2.9667 V, |Vsb| = 1/3 V (4/9 of the way from the 0 V to the 0.75 V table),
        // |Vds2| = 2.9667 - 0.8 V, taken at the tables' highest 2.0 V
        let vtail = 3.3 - 2.0 / 6.0;
        let vgs = vgs_at(0.0, 2.0) + (vgs_at(0.75, 2.0) - vgs_at(0.0, 2.0)) * (1.0 / 3.0) / 0.75;
        assert!((hi - (vtail - vgs)).abs() < 1e-9, "{hi} {}", vtail - vgs);
        // low end: N1 (M3 at 5 uA, 2 um / 0.5 um) sits below X1 = 0.8 V here; V(TAIL) = 0.8 + 2/8 = 1.05 V, |Vsb| = 2.25 V
        // (a table of its own), |Vds2| = 0.25 V, between the tables' 0.2 V and 0.3 V
        assert!((lo - (1.05 - vgs_at(2.25, 0.25))).abs() < 1e-9, "{lo}");
        // the body effect moves the low end down by more than 0.5 V against the Vsb = 0 table
        assert!(lo < 1.05 - vgs_at(0.0, 0.25) - 0.5, "{lo}");
        // X1 low: N1 sets the low end instead
        let (lo2, _) = icmr(&hand_picked_ota(), corner, &tables, &Operating { vx1_v: 0.3, ..op }).unwrap();
        assert!(lo2 < lo, "{lo2}");
    }

    #[test]
    fn slew_takes_the_smaller_edge_in_both_orders() {
        let spec = spec();
        let corner = &spec.corners[0];
        let tables = tables_for(&spec).unwrap();
        let p = hand_picked_ota();
        // Itail/Cc = 10 uA/1 pF = 10 V/us; I7/(Cout + Cc) = 30 uA/6.5 pF = 4.615 V/us; the sink (gate at 2.1 V) is not the limit
        let op = Operating { tail_a: 10e-6, stage2_a: 30e-6, c_out_f: 5.5e-12, vtail_v: 2.1, ..Default::default() };
        let s = slew(&p, corner, &tables, &op, 1e-12).unwrap();
        assert!((s.rise_v_per_us - 30.0 / 6.5).abs() < 1e-9 && (s.fall_v_per_us - 10.0).abs() < 1e-9, "{s:?}");
        assert_eq!((s.v_per_us, s.limit), (s.rise_v_per_us, "rising edge: driver current into Cout + Cc"));
        // a strong driver: the tail into Cc limits the rise
        let strong = slew(&p, corner, &tables, &Operating { stage2_a: 100e-6, ..op }, 1e-12).unwrap();
        assert!((strong.rise_v_per_us - 10.0).abs() < 1e-9 && strong.limit.starts_with("rising edge: tail"), "{strong:?}");
        // the sink's gate can rise only to 0.6 V: the falling edge is the smaller one, sink-limited
        let weak_sink = slew(&p, corner, &tables, &Operating { vtail_v: 0.6, ..op }, 1e-12).unwrap();
        assert!(weak_sink.fall_v_per_us < weak_sink.rise_v_per_us, "{weak_sink:?}");
        assert_eq!((weak_sink.v_per_us, weak_sink.limit), (weak_sink.fall_v_per_us, "falling edge: sink current into Cout + Cc"));
    }

    #[test]
    fn out_gain_at_mid_supply_is_the_operating_gain() {
        let spec = spec();
        let tables = tables_for(&spec).unwrap();
        for corner in &spec.corners {
            let op = operating(&hand_picked_ota(), &spec, corner, &tables).unwrap();
            let g = out_gain_db(&hand_picked_ota(), corner, &tables, &op, corner.vdd_v / 2.0).unwrap();
            assert!((g - op.gain_db).abs() < 1e-9, "{}: {g} {}", corner.name, op.gain_db);
        }
    }

    #[test]
    fn swing_ends_where_the_gain_crosses_the_threshold() {
        let spec = spec();
        let tables = tables_for(&spec).unwrap();
        let p = hand_picked_ota();
        let corner = &spec.corners[0];
        let op = operating(&p, &spec, corner, &tables).unwrap();
        let gain = |v: f64| out_gain_db(&p, corner, &tables, &op, v).unwrap();
        // 68 dB is crossed inside the tables on both sides (about 0.6 V and 2.75 V at tt)
        let (lo, hi) = swing(&p, corner, &tables, &op, 68.0).unwrap();
        assert!(lo > 0.35 && lo < 1.0 && hi > 2.3 && hi < 3.0, "{lo} {hi}");
        for (end, inward) in [(lo, 1.0), (hi, -1.0)] {
            // linear in dB between 10 mV steps: within 0.05 dB of the threshold, a step inside above it, a step outside below
            assert!((gain(end) - 68.0).abs() < 0.05, "{end}: {}", gain(end));
            assert!(gain(end + inward * SWING_STEP_V) >= 68.0 && gain(end - inward * SWING_STEP_V) < 68.0, "{end}");
        }
    }

    #[test]
    fn swing_ends_of_the_hand_picked_ota_lie_inside_the_tables() {
        let spec = spec();
        let tables = tables_for(&spec).unwrap();
        let p = hand_picked_ota();
        for corner in &spec.corners {
            let op = operating(&p, &spec, corner, &tables).unwrap();
            let gain_db_min = spec.ota.output_gain_db_min;
            // at 46 dB the ends are crossings between the tables' 0.1 V and 0.3 V, not their edge
            let (lo, hi) = swing(&p, corner, &tables, &op, gain_db_min).unwrap();
            assert!(lo > 0.1 + 1e-6 && lo < 0.3 && hi < corner.vdd_v - 0.1 - 1e-6 && hi > corner.vdd_v - 0.3, "{}: {lo} {hi}", corner.name);
            for v in [lo, hi] {
                assert!((out_gain_db(&p, corner, &tables, &op, v).unwrap() - gain_db_min).abs() < 0.05, "{}: {v}", corner.name);
            }
            // a millivolt past the tables' lowest 0.1 V they hold nothing
            assert!(out_gain_db(&p, corner, &tables, &op, 0.1 - 1e-3).is_err());
            assert!(out_gain_db(&p, corner, &tables, &op, corner.vdd_v - 0.1 + 1e-3).is_err());
        }
    }

    #[test]
    fn swing_threshold_just_past_the_middle_gain() {
        let spec = spec();
        let tables = tables_for(&spec).unwrap();
        let p = hand_picked_ota();
        let corner = &spec.corners[0];
        let op = operating(&p, &spec, corner, &tables).unwrap();
        let mid = corner.vdd_v / 2.0;
        let e = swing(&p, corner, &tables, &op, op.gain_db + 0.01).unwrap_err();
        assert!(e.contains("below output_gain_db_min"), "{e}");
        let (lo, hi) = swing(&p, corner, &tables, &op, op.gain_db - 0.01).unwrap();
        assert!(lo < mid && lo > mid - SWING_STEP_V && hi > mid, "{lo} {hi}");
    }

    #[test]
    fn swing_refuses_missing_and_garbled_inputs() {
        let spec = spec();
        let tables = tables_for(&spec).unwrap();
        let p = hand_picked_ota();
        let corner = &spec.corners[0];
        let op = operating(&p, &spec, corner, &tables).unwrap();
        assert!(swing(&p, corner, &tables, &op, f64::NAN).is_err());
        assert!(swing(&p, corner, &tables, &Operating { vgs_b_v: f64::NAN, ..op }, 46.0).is_err());
        let unknown = Corner { process: "unknown".into(), ..corner.clone() };
        assert!(swing(&p, &unknown, &tables, &op, 46.0).is_err());
    }
}
