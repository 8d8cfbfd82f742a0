use crate::blocks::chargepump::ChargepumpParams;
use crate::blocks::offset_string::{self, OffsetStringParams, FINE, TAPS};
use crate::blocks::ota::Mos;
use crate::blocks::parts::Plate;
use crate::blocks::rampgen::RampgenParams;
use crate::circuit::um;
use crate::device::{Mos as Kind, Tables};
use crate::sizing::ota::{cap_corner_factor, fingers, on_grid, CMIM_AREA_F_UM2, CMIM_PERIMETER_F_UM, FINGER_W_SIZING_MIN_UM};
use crate::spec::{Corner, Spec, SpecError};
use std::fmt::Write as _;

/// rppd (SG13G2 Process Specification, Section 2.8 Rppd): sheet resistance, line width delta,
/// contact resistance per end.
pub const RPPD_RSH_OHM: f64 = 260.0;
pub const RPPD_DW_UM: f64 = 0.006;
pub const RPPD_RC_OHM_UM: f64 = 35.0;
/// Current of each auxiliary branch (cascode and reset references).
pub const AUX_A: f64 = 1e-6;
/// |Vds| of a cascoded mirror's lower device, where its width is read from the tables.
const VDS_MIRROR_V: f64 = 0.3;
/// Cascodes: length and inversion level (weak inversion: a small |Vgs| leaves the lower device its |Vds|).
pub const CASCODE_L_UM: f64 = 1.0;
pub const CASCODE_GM_ID: f64 = 14.0;
/// Reset diodes and their current feeds: length. The feeds are short, since no row holds the reset
/// current's ratio to IBIAS; each is sized on its reference's |Vgs|. The reset switches are shorter.
pub const RESET_L_UM: f64 = 1.0;
const RESET_SWITCH_L_UM: f64 = 0.5;
/// Width of the reset switches: their on-resistance stays a small part of the reset's time constant.
const RESET_SWITCH_P_W_UM: f64 = 10.0;
const RESET_SWITCH_N_W_UM: f64 = 5.0;
/// |Vds| at which the diodes' widths are read: near their own |Vgs|.
const DIODE_VDS_V: f64 = 0.8;
/// |Vds| at which the switch's on-resistance is fitted: in saturation at the tables' strongest inversion.
const VDS_V_SWITCH: f64 = 1.2;
/// |Vds| at which the feeds' widths are read: their drains sit far from their rails.
const FEED_VDS_V: f64 = 1.2;
/// The rising Vd edge ends above the level it started from by what it integrates in t_rst more
/// than the falling edge, and by this share of its excursion, since I1 and I2 differ by a few
/// per cent (5.6 % at tt on the schematic, from the two edges' slopes).
const RESET_EXCESS_SHARE: f64 = 0.1;
/// The switch's on-resistance comes from the square law fitted at the tables' strongest inversion,
/// gm/ID = 4 (overdrive 2 / (gm/ID) = 0.5 V): there 1/gm is the on-resistance at Vds = 0 at that
/// |Vgs|, and it falls as the overdrive rises to the switch's own. Mobility falls at high overdrive,
/// so this reads low; the ramp bench's measured time constant is held against the prediction.
const SWITCH_GM_ID: f64 = 4.0;
/// The measurement window: the central 90% of an edge.
const WINDOW_START: f64 = 0.05;
const WINDOW_END: f64 = 0.95;

/// One rppd segment of w x l, Ohm. Both contacts' 2 Rc/w are counted, since they are about a third
/// of a fine segment and a few percent of a coarse one.
pub fn rppd_ohm(w_um: f64, l_um: f64) -> f64 {
    rppd_ohm_at(w_um, l_um, "typ")
}

/// One rppd segment at a resistor corner of cornerRES: the sheet resistance moves by 10 %, the
/// contacts stay.
pub fn rppd_ohm_at(w_um: f64, l_um: f64, res: &str) -> f64 {
    let sheet = match res {
        "wcs" => 286.0,
        "bcs" => 234.0,
        _ => RPPD_RSH_OHM,
    };
    sheet * l_um / (w_um + RPPD_DW_UM) + 2.0 * RPPD_RC_OHM_UM / w_um
}

/// The trim code whose offset lies nearest `target_pct`, when code `code` gave `measured_pct`: the
/// offset goes as the tap, 8 + code fine segments, so the nearest code is the rounded solution,
/// clamped to the valid codes. The ramp bench's deck does the same sum. An offset or target that is
/// not a positive number, or a code past the last, fails with the figure and its value.
pub fn trim_code(measured_pct: f64, code: u32, target_pct: f64) -> Result<u32, String> {
    let last = TAPS.len() - 1;
    if !(measured_pct.is_finite() && measured_pct > 0.0) {
        return Err(format!("offset {measured_pct} % FS at trim code {code} is not a positive number"));
    }
    if !(target_pct.is_finite() && target_pct > 0.0) {
        return Err(format!("target offset {target_pct} % FS is not a positive number"));
    }
    if code as usize > last {
        return Err(format!("trim code {code} is past the last code {last}"));
    }
    let first = TAPS[0] as f64;
    let wanted = target_pct * (first + code as f64) / measured_pct - first;
    Ok(wanted.round().clamp(0.0, last as f64) as u32)
}

/// The segment length (on the grid) that gives `r_ohm` at width w.
pub fn rppd_length_um(w_um: f64, r_ohm: f64) -> f64 {
    on_grid((r_ohm - 2.0 * RPPD_RC_OHM_UM / w_um) * (w_um + RPPD_DW_UM) / RPPD_RSH_OHM)
}

/// The square cap_cmim plate (on the grid) closest to `c_f` at the typical corner.
pub fn plate_for(c_f: f64) -> Plate {
    // 1.5 fF/um2 x s^2 + 160 aF/um x s = C
    let (a, b) = (CMIM_AREA_F_UM2, 4.0 * CMIM_PERIMETER_F_UM);
    let side = on_grid((-b + (b * b + 4.0 * a * c_f).sqrt()) / (2.0 * a));
    Plate { w_um: side, l_um: side }
}

/// Capacitance of a plate at a cap corner.
pub fn plate_f(p: &Plate, cap: &str) -> f64 {
    cap_corner_factor(cap).unwrap_or(f64::NAN) * CMIM_AREA_F_UM2 * p.w_um * p.l_um + CMIM_PERIMETER_F_UM * 2.0 * (p.w_um + p.l_um)
}

/// Predicted figures of one corner at one IBIAS.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct RampPrediction {
    pub corner: String,
    /// IBIAS over its nominal value.
    pub ibias_scale: f64,
    /// Node capacitance C + CIN, F.
    pub cn_f: f64,
    pub swing_v: f64,
    pub fs_v: f64,
    /// At the corner's trim code
    pub offset_pct: f64,
    /// At the nominal code
    pub offset_untrimmed_pct: f64,
    /// At each trim code
    pub offset_by_code_pct: [f64; 5],
    pub trim_code: u32,
    /// The string diode's Vgs at Is, the string's foot.
    pub foot_v: f64,
    pub vtap_v: f64,
    /// VRAMP's lowest point: the end of a period, below the tap by g (I1 + I2) t_rst / Cn, since the
    /// falling Vd edge integrates t_rst less than the rising one.
    pub vramp_min_v: f64,
    pub vramp_max_v: f64,
    /// VRAMP over the measurement windows: ramp 2's start and ramp 1's end.
    pub window_lo_v: f64,
    pub window_hi_v: f64,
    /// The OTA's input common mode over the windows of ramp 1 and ramp 2: least (ramp 2's window
    /// start, TAP at T1) and greatest (ramp 1's window end).
    pub ota_cm_min_v: f64,
    pub ota_cm_max_v: f64,
    /// Reset levels of VOP and VOM (PMOS and NMOS diodes at the reset current).
    pub vh_v: f64,
    pub vl_v: f64,
    /// Lowest VOP (VH - S/2) and highest VOM (VL + S/2) over a period.
    pub vop_min_v: f64,
    pub vom_max_v: f64,
    /// The reset of the slower of VOP and VOM: its time constant, the time it slews before the
    /// diode takes over, and the share of the last period's end level that it keeps after t_rst.
    pub reset_tau_s: f64,
    pub reset_slew_s: f64,
    pub reset_memory: f64,
}

/// One design constraint on a predicted figure; margin >= 0 when met, in V.
#[derive(Clone, Debug, PartialEq)]
pub struct RampConstraint {
    pub name: &'static str,
    /// The specification's key that sets the limit.
    pub key: &'static str,
    pub corner: String,
    pub ibias_scale: f64,
    pub value: f64,
    pub limit: f64,
    pub margin: f64,
}

/// The sized ramp generator and its predictions.
#[derive(Clone, Debug, PartialEq)]
pub struct RampgenDesign {
    pub params: RampgenParams,
    pub g: f64,
    pub segment_ohm: f64,
    /// At IBIAS nominal, every corner.
    pub corners: Vec<RampPrediction>,
    /// At the low and the high end of IBIAS's tolerance, every corner.
    pub corners_low: Vec<RampPrediction>,
    pub corners_high: Vec<RampPrediction>,
}

fn error(spec: &Spec, key: &str, value: f64, reason: String) -> SpecError {
    SpecError { file: spec.path.clone(), key: key.into(), value: format!("{value}"), reason }
}

/// A mirror device that carries `i_a` at the mirrors' length and inversion level.
fn mirror(tables: &Tables, kind: Kind, spec: &Spec, i_a: f64) -> Result<Mos, String> {
    let r = &spec.rampgen;
    let table = tables.get(kind, "tt").map_err(|e| e.to_string())?;
    let id_w = table.at(r.mirror_l_um, r.mirror_gm_id, VDS_MIRROR_V).map_err(|e| e.reason)?.id_w_a_um;
    Ok(fingers(i_a / id_w, r.mirror_l_um))
}

/// A cascode that carries `i_a` at the cascodes' common current density.
fn cascode(tables: &Tables, kind: Kind, i_a: f64) -> Result<Mos, String> {
    let table = tables.get(kind, "tt").map_err(|e| e.to_string())?;
    let id_w = table.at(CASCODE_L_UM, CASCODE_GM_ID, 0.8).map_err(|e| e.reason)?.id_w_a_um;
    Ok(fingers(i_a / id_w, CASCODE_L_UM))
}

/// |Vgs| of a diode-connected device of `m` carrying `i_a` at a corner.
fn diode_vgs(tables: &Tables, kind: Kind, process: &str, m: &Mos, i_a: f64) -> Result<f64, String> {
    let table = tables.get(kind, process).map_err(|e| e.to_string())?;
    let mut vgs: f64 = 1.0;
    for _ in 0..8 {
        vgs = table.at_id_w(m.l_um, i_a / m.w_um, vgs.clamp(0.1, 2.0)).map_err(|e| e.reason)?.vgs_v;
    }
    Ok(vgs)
}

/// A diode of RESET_L_UM that carries `i_a` at `gm_id`, from the tt table.
fn reset_diode(tables: &Tables, kind: Kind, i_a: f64, gm_id: f64) -> Result<Mos, String> {
    let table = tables.get(kind, "tt").map_err(|e| e.to_string())?;
    let id_w = table.at(RESET_L_UM, gm_id, DIODE_VDS_V).map_err(|e| e.reason)?.id_w_a_um;
    Ok(fingers(i_a / id_w, RESET_L_UM))
}

/// The diode under the offset string, of string_diode_l_um, that carries `i_a` at string_diode_gm_id,
/// from the tt table. It is kept at least FINGER_W_SIZING_MIN_UM wide, because the narrow-width
/// effect lowers a narrower device's Vgs below the tables' and Vtap with it (1 uA, L 1 um, tt, one
/// op run: 34 mV low at 1.085 um, 11 mV at 2 um). The wider diode sits at a higher gm/ID.
fn string_diode(tables: &Tables, spec: &Spec, i_a: f64) -> Result<Mos, String> {
    let r = &spec.rampgen;
    let table = tables.get(Kind::Nmos, "tt").map_err(|e| e.to_string())?;
    let id_w = table.at(r.string_diode_l_um, r.string_diode_gm_id, DIODE_VDS_V).map_err(|e| e.reason)?.id_w_a_um;
    Ok(fingers((i_a / id_w).max(FINGER_W_SIZING_MIN_UM), r.string_diode_l_um))
}

/// A feed of RESET_L_UM on the mirror reference's gate: the reference's |Vgs| at the mirrors' length
/// and inversion level, and the width that carries `i_a` at that |Vgs|.
fn reset_feed(tables: &Tables, kind: Kind, spec: &Spec, i_a: f64) -> Result<Mos, String> {
    let r = &spec.rampgen;
    let table = tables.get(kind, "tt").map_err(|e| e.to_string())?;
    let vgs = table.at(r.mirror_l_um, r.mirror_gm_id, VDS_MIRROR_V).map_err(|e| e.reason)?.vgs_v;
    let id_w = table.at_vgs(RESET_L_UM, vgs, FEED_VDS_V).map_err(|e| e.reason)?.id_w_a_um;
    Ok(fingers(i_a / id_w, RESET_L_UM))
}

fn chargepump_params(spec: &Spec, tables: &Tables) -> Result<ChargepumpParams, SpecError> {
    let r = &spec.rampgen;
    let (icp, is) = (r.icp_ua * 1e-6, r.is_ua * 1e-6);
    // The PMOS reference carries IBIAS, as the NMOS one does, not Is: PREF drives the gates of every
    // PMOS mirror, the 24 uA VL feed's among them, and the reset's step at RST kicks it. With PREF's
    // branch at Is = 1 uA the extracted block's reset took 63 ns where the schematic's took 25 ns, and
    // a period kept up to 1123 ppm of the last (row reset_memory, at most 1 ppm).
    let pref = 2e-6;
    let dev = |kind, i, what: &str| mirror(tables, kind, spec, i).map_err(|e| error(spec, "rampgen.mirror_gm_id", r.mirror_gm_id, format!("{what}: {e}")));
    let casc = |kind, i, what: &str| cascode(tables, kind, i).map_err(|e| error(spec, "rampgen.icp_ua", r.icp_ua, format!("{what}: {e}")));
    let fixed = |w: f64, l: f64| Mos { w_um: w, l_um: l, ng: 1 };
    let reset = r.reset_ua * 1e-6;
    let reset_error = |what: &str, e: String| error(spec, "rampgen.reset_gm_id", r.reset_gm_id, format!("{what}: {e}"));
    let feed_error = |what: &str, e: String| error(spec, "rampgen.reset_ua", r.reset_ua, format!("{what}: {e}"));
    Ok(ChargepumpParams {
        n_ref: dev(Kind::Nmos, r.ibias_ua * 1e-6, "NMOS reference")?,
        n_i2: dev(Kind::Nmos, icp, "I2")?,
        n_pref: dev(Kind::Nmos, pref, "PMOS reference feed")?,
        n_ota: dev(Kind::Nmos, spec.ota.ibias_ua * 1e-6, "OTA bias")?,
        n_vcp: dev(Kind::Nmos, AUX_A, "VCP feed")?,
        n_vh: reset_feed(tables, Kind::Nmos, spec, reset).map_err(|e| feed_error("VH feed", e))?,
        n_cascode_ref: casc(Kind::Nmos, r.ibias_ua * 1e-6, "NMOS reference cascode")?,
        n_cascode_i2: casc(Kind::Nmos, icp, "I2 cascode")?,
        n_cascode_pref: casc(Kind::Nmos, pref, "PMOS reference feed cascode")?,
        n_vcn_diode: fixed(1.0, 4.0),
        n_vl_diode: reset_diode(tables, Kind::Nmos, reset, r.reset_gm_id).map_err(|e| reset_error("VL diode", e))?,
        p_ref: dev(Kind::Pmos, pref, "PMOS reference")?,
        p_i1: dev(Kind::Pmos, icp, "I1")?,
        p_is: dev(Kind::Pmos, is, "Is")?,
        p_vcn: dev(Kind::Pmos, AUX_A, "VCN feed")?,
        p_vl: reset_feed(tables, Kind::Pmos, spec, reset).map_err(|e| feed_error("VL feed", e))?,
        p_cascode_ref: casc(Kind::Pmos, pref, "PMOS reference cascode")?,
        p_cascode_i1: casc(Kind::Pmos, icp, "I1 cascode")?,
        p_cascode_is: casc(Kind::Pmos, is, "Is cascode")?,
        p_vcp_diode: fixed(1.0, 4.0),
        p_vh_diode: reset_diode(tables, Kind::Pmos, reset, r.reset_gm_id).map_err(|e| reset_error("VH diode", e))?,
        p_startup: fixed(1.0, 1.0),
        switch_n: fixed(1.0, 0.5),
        switch_p: fixed(2.0, 0.5),
        reset_p: fingers(RESET_SWITCH_P_W_UM, RESET_SWITCH_L_UM),
        reset_n: fingers(RESET_SWITCH_N_W_UM, RESET_SWITCH_L_UM),
        c_half: plate_for(r.c_int_pf * 1e-12 / 2.0),
    })
}

pub fn size(spec: &Spec, tables: &Tables) -> Result<RampgenDesign, SpecError> {
    let r = &spec.rampgen;
    let tedge = spec.tedge_us * 1e-6;
    let (icp, is) = (r.icp_ua * 1e-6, r.is_ua * 1e-6);
    let chargepump = chargepump_params(spec, tables)?;
    let (c_in, c_f) = (plate_for(spec.ota.cin_pf * 1e-12), plate_for(spec.ota.cf_pf * 1e-12));
    let g = plate_f(&c_in, "typ") / plate_f(&c_f, "typ");
    let tt = spec.corners.iter().find(|c| c.process == "tt" && c.cap == "typ").ok_or_else(|| error(spec, "corner", 0.0, "no tt corner with cap typ to centre the offset on".into()))?;
    let cn_tt = 2.0 * plate_f(&chargepump.c_half, &tt.cap) + plate_f(&c_in, &tt.cap);
    let fs_tt = 0.9 * g * 2.0 * icp * tedge / cn_tt;
    let delta = r.offset_pct / 100.0 * fs_tt;
    let coarse_l_um = rppd_length_um(r.rppd_w_um, delta / is);
    let fine_l_um = rppd_length_um(r.rppd_w_um, delta / is / 10.0);
    if fine_l_um < 0.5 {
        return Err(error(spec, "rampgen.is_ua", r.is_ua, format!("a fine segment of {:.1} Ohm is shorter than 0.5 um of rppd", delta / is / 10.0)));
    }
    let segment_ohm = rppd_ohm(r.rppd_w_um, coarse_l_um);
    let fine_ohm = rppd_ohm(r.rppd_w_um, fine_l_um);

    // the coarse segments take what the diode's Vgs and the fine ones leave of Vtap
    let diode_error = |e: String| error(spec, "rampgen.string_diode_gm_id", r.string_diode_gm_id, format!("string diode: {e}"));
    let diode = string_diode(tables, spec, is).map_err(diode_error)?;
    let foot_v = diode_vgs(tables, Kind::Nmos, &tt.process, &diode, is).map_err(diode_error)?;
    let coarse = ((r.vtap_v - foot_v - is * FINE as f64 * fine_ohm) / (is * segment_ohm)).round().max(1.0) as u32;
    let fixed = |w: f64, l: f64| Mos { w_um: w, l_um: l, ng: 1 };
    let params = RampgenParams {
        chargepump,
        string: OffsetStringParams { segment_w_um: r.rppd_w_um, fine_l_um, coarse_l_um, coarse, diode },
        sc_switch: fixed(1.0, 0.5),
        inverter_n: fixed(1.0, 0.5),
        inverter_p: fixed(2.0, 0.5),
        c_in,
        c_f,
    };
    // every current and Vtap mirror IBIAS, so each figure is judged at both ends of its tolerance
    let tolerance = spec.ibias_tolerance_pct / 100.0;
    let at_scale = |scale: f64| spec.corners.iter().map(|c| predict(&params, spec, tables, c, g, scale)).collect::<Result<Vec<_>, _>>();
    let design = RampgenDesign { corners: at_scale(1.0)?, corners_low: at_scale(1.0 - tolerance)?, corners_high: at_scale(1.0 + tolerance)?, params, g, segment_ohm };
    judge(&design, spec)?;
    Ok(design)
}

/// Predicted figures of one corner with IBIAS at `scale` of its nominal value. Slope, swing and FS are
/// taken on the whole node capacitance Cn = C + CIN, not on C alone.
pub fn predict(p: &RampgenParams, spec: &Spec, tables: &Tables, corner: &Corner, g: f64, scale: f64) -> Result<RampPrediction, SpecError> {
    let r = &spec.rampgen;
    let tedge = spec.tedge_us * 1e-6;
    let t_rst = r.t_rst_us * 1e-6;
    let (icp, is) = (scale * r.icp_ua * 1e-6, scale * r.is_ua * 1e-6);
    let (c_int, c_in) = (2.0 * plate_f(&p.chargepump.c_half, &corner.cap), plate_f(&p.c_in, &corner.cap));
    let cn = c_int + c_in;
    // CINB ends on the CIN/CF divider rather than on a virtual ground
    let c_vom = c_int + c_in / (1.0 + g);
    let fs = 0.9 * g * 2.0 * icp * tedge / cn;
    let at = |e: String| error(spec, "rampgen", 0.0, format!("corner {}: {e}", corner.name));
    let lengths = p.string.lengths();
    let ohm: Vec<f64> = lengths.iter().map(|l| rppd_ohm_at(p.string.segment_w_um, *l, &corner.res)).collect();
    let foot = diode_vgs(tables, Kind::Nmos, &corner.process, &p.string.diode, is).map_err(at)?;
    let vtap = foot + is * ohm.iter().sum::<f64>();
    let delta_of = |code: u32| is * ohm[..offset_string::tap_of_code(code) as usize].iter().sum::<f64>();
    let nominal = 100.0 * delta_of(offset_string::NOMINAL_CODE) / fs;
    let code = trim_code(nominal, offset_string::NOMINAL_CODE, spec.rampgen.offset_pct)
        .map_err(|e| error(spec, "rampgen.offset_pct", spec.rampgen.offset_pct, format!("corner {}, IBIAS x {scale}: trim: {e}", corner.name)))?;
    let delta = delta_of(code);
    let divider = g / (1.0 + g);
    let reset = scale * r.reset_ua * 1e-6;
    let vh = corner.vdd_v - diode_vgs(tables, Kind::Pmos, &corner.process, &p.chargepump.p_vh_diode, reset).map_err(at)?;
    let vl = diode_vgs(tables, Kind::Nmos, &corner.process, &p.chargepump.n_vl_diode, reset).map_err(at)?;
    let vop = reset_of_node(tables, Kind::Pmos, corner, &p.chargepump.p_vh_diode, &p.chargepump.reset_p, reset, vh, cn, icp, tedge, t_rst).map_err(at)?;
    let vom = reset_of_node(tables, Kind::Nmos, corner, &p.chargepump.n_vl_diode, &p.chargepump.reset_n, reset, corner.vdd_v - vl, c_vom, icp, tedge, t_rst).map_err(at)?;
    let slower = if vop.memory >= vom.memory { vop } else { vom };
    Ok(RampPrediction {
        corner: corner.name.clone(),
        ibias_scale: scale,
        cn_f: cn,
        swing_v: 2.0 * icp * tedge / cn,
        fs_v: fs,
        offset_pct: 100.0 * delta / fs,
        offset_untrimmed_pct: nominal,
        offset_by_code_pct: [0, 1, 2, 3, 4].map(|c| 100.0 * delta_of(c) / fs),
        trim_code: code,
        foot_v: foot,
        vtap_v: vtap,
        vramp_min_v: vtap - g * 2.0 * icp * t_rst / cn,
        vramp_max_v: vtap + g * 2.0 * icp * (tedge - t_rst) / cn,
        window_lo_v: vtap - delta + g * 2.0 * icp * (WINDOW_START * tedge - t_rst) / cn,
        window_hi_v: vtap + g * 2.0 * icp * (WINDOW_END * tedge - t_rst) / cn,
        ota_cm_min_v: vtap - delta + divider * icp * (WINDOW_START * tedge - t_rst) / c_vom,
        ota_cm_max_v: vtap + divider * icp * (WINDOW_END * tedge - t_rst) / c_vom,
        vh_v: vh,
        vl_v: vl,
        vop_min_v: vh - icp * tedge / cn,
        vom_max_v: vl + icp * tedge / cn,
        reset_tau_s: slower.tau_s,
        reset_slew_s: slower.slew_s,
        reset_memory: slower.memory,
    })
}

/// The reset of one integrating node onto its diode.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NodeReset {
    pub tau_s: f64,
    pub slew_s: f64,
    pub memory: f64,
}

/// The reset of a node of `c_f` through its switch (|Vgs| = `switch_vgs_v`) onto a diode carrying
/// `i_a`. The node comes to the reset up to (I t_rst + RESET_EXCESS_SHARE I tedge) / C past its
/// level; where that turns the diode off the feed alone removes it, at `i_a`, and the diode then
/// restores the level with tau = C (1/gm + R_on). The share of the last level kept after t_rst is
/// exp(-(t_rst - slew) / tau), and 1 where the slew takes the whole reset.
#[allow(clippy::too_many_arguments)]
pub fn reset_of_node(tables: &Tables, kind: Kind, corner: &Corner, diode: &Mos, switch: &Mos, i_a: f64, switch_vgs_v: f64, c_f: f64, icp: f64, tedge: f64, t_rst: f64) -> Result<NodeReset, String> {
    let table = tables.get(kind, &corner.process).map_err(|e| e.to_string())?;
    let gm = table.at_id_w(diode.l_um, i_a / diode.w_um, DIODE_VDS_V).map_err(|e| e.reason)?.gm_id_v * i_a;
    let strong = table.at(switch.l_um, SWITCH_GM_ID, VDS_V_SWITCH).map_err(|e| e.reason)?;
    if strong.vgs_v > switch_vgs_v {
        return Err(format!("reset switch |Vgs| {switch_vgs_v:.3} V is below {:.3} V, the tables' strongest inversion, where its on-resistance is fitted", strong.vgs_v));
    }
    let overdrive = 2.0 / strong.gm_id_v;
    let r_on = 1.0 / (strong.gm_id_v * strong.id_w_a_um * switch.w_um) * overdrive / (switch_vgs_v - strong.vgs_v + overdrive);
    let tau_s = c_f * (1.0 / gm + r_on);
    let excess_v = icp * (t_rst + RESET_EXCESS_SHARE * tedge) / c_f;
    let slew_s = c_f * excess_v / i_a;
    let memory = if slew_s >= t_rst { 1.0 } else { (-(t_rst - slew_s) / tau_s).exp() };
    Ok(NodeReset { tau_s, slew_s, memory })
}

/// The constraints of one prediction: swing at least swing_v_min; the top of VRAMP at least
/// output_headroom_v below VDD; its bottom at least output_min_v; the OTA's input common mode
/// inside its input range. The range ends keep ota.range_margin_v beyond their limits.
pub fn constraints(pred: &RampPrediction, spec: &Spec, corner: &Corner) -> Vec<RampConstraint> {
    let (ota, margin) = (&spec.ota, spec.ota.range_margin_v);
    let make = |name, key, value: f64, limit: f64, at_least: bool| RampConstraint {
        name,
        key,
        corner: pred.corner.clone(),
        ibias_scale: pred.ibias_scale,
        value,
        limit,
        margin: if at_least { value - limit } else { limit - value },
    };
    let mut list = vec![
        make("swing", "rampgen.swing_v_min", pred.swing_v, spec.rampgen.swing_v_min, true),
        make("vramp_headroom", "ota.output_headroom_v", corner.vdd_v - pred.vramp_max_v, ota.output_headroom_v + margin, true),
        make("vramp_floor", "ota.output_min_v", pred.vramp_min_v, ota.output_min_v + margin, true),
        make("ota_cm_min", "ota.input_cm_min_v", pred.ota_cm_min_v, ota.input_cm_min_v + margin, true),
        make("ota_cm_max", "ota.input_cm_max_v", pred.ota_cm_max_v, ota.input_cm_max_v - margin, false),
    ];
    // the window where the OTA keeps its gain flat, at nominal IBIAS: IBIAS's tolerance moves the
    // window, and the ranges above hold it inside the OTA's output range there
    if pred.ibias_scale == 1.0 {
        list.push(make("window_floor", "ota.window_min_v", pred.window_lo_v, ota.window_min_v, true));
        list.push(make("window_top", "ota.window_headroom_v", corner.vdd_v - pred.window_hi_v, ota.window_headroom_v, true));
    }
    list
}

/// Every constraint at every corner and at both IBIAS ends and nominal; the least margin of each name.
pub fn worst_constraints(design: &RampgenDesign, spec: &Spec) -> Result<Vec<RampConstraint>, SpecError> {
    // a margin that is not a number ranks below every other
    let rank = |c: &RampConstraint| if c.margin.is_nan() { f64::NEG_INFINITY } else { c.margin };
    let mut worst: Vec<RampConstraint> = Vec::new();
    for pred in design.corners.iter().chain(&design.corners_low).chain(&design.corners_high) {
        let Some(corner) = spec.corners.iter().find(|c| c.name == pred.corner) else {
            return Err(error(spec, "corner", 0.0, format!("predicted corner {} is not in the specification", pred.corner)));
        };
        for c in constraints(pred, spec, corner) {
            match worst.iter_mut().find(|w| w.name == c.name) {
                Some(w) if rank(&c) < rank(w) => *w = c,
                Some(_) => {}
                None => worst.push(c),
            }
        }
    }
    Ok(worst)
}

/// The prediction whose reset keeps the most of the last level, a memory that is not a number first.
pub fn worst_reset(design: &RampgenDesign) -> Option<&RampPrediction> {
    let rank = |p: &RampPrediction| if p.reset_memory.is_nan() { f64::INFINITY } else { p.reset_memory };
    design.corners.iter().chain(&design.corners_low).chain(&design.corners_high).fold(None, |worst: Option<&RampPrediction>, p| match worst {
        Some(w) if rank(w) >= rank(p) => Some(w),
        _ => Some(p),
    })
}

/// Fails on the first constraint whose least margin is negative or not a number.
pub fn judge(design: &RampgenDesign, spec: &Spec) -> Result<(), SpecError> {
    if let Some(worst) = worst_reset(design) {
        let most = spec.rampgen.reset_memory_max;
        if !(worst.reset_memory <= most) {
            return Err(error(
                spec,
                "rampgen.reset_ua",
                spec.rampgen.reset_ua,
                format!(
                    "ramp generator: the reset keeps {:.2e} of the last level at {}, IBIAS x {} (tau {:.1} ns, slew {:.1} ns), against reset_memory_max = {most:e}",
                    worst.reset_memory, worst.corner, worst.ibias_scale, worst.reset_tau_s * 1e9, worst.reset_slew_s * 1e9
                ),
            ));
        }
    }
    for c in worst_constraints(design, spec)? {
        if !(c.margin >= 0.0) {
            return Err(SpecError {
                file: spec.path.clone(),
                key: c.key.into(),
                value: format!("{}", c.limit),
                reason: format!(
                    "ramp generator: {} predicted {:.3} V against {:.3} V at {}, IBIAS x {}: margin {:.3} V",
                    c.name, c.value, c.limit, c.corner, c.ibias_scale, c.margin
                ),
            });
        }
    }
    Ok(())
}

/// What a deck needs to predict its corner's trim code: one fine segment and one integrating plate
/// with their typical values, and the offset at the nominal code at tt.
#[derive(Clone, Debug, PartialEq)]
pub struct TrimProbe {
    pub segment_w_um: f64,
    pub fine_l_um: f64,
    pub fine_ohm: f64,
    pub plate_w_um: f64,
    pub plate_l_um: f64,
    pub plate_f: f64,
    pub offset_tt_pct: f64,
    pub target_pct: f64,
}

impl RampgenDesign {
    /// The prediction at the typical corner (tt with typical caps and resistors), else the first.
    pub fn typical(&self) -> &RampPrediction {
        self.corners.iter().find(|c| c.corner == "tt").unwrap_or(&self.corners[0])
    }

    /// The ramp benches' probes: one fine segment and one integrating plate with their typical
    /// values, and the offset at the nominal code at the first corner (tt).
    pub fn trim_probe(&self, spec: &Spec) -> TrimProbe {
        let (string, plate) = (&self.params.string, &self.params.chargepump.c_half);
        TrimProbe {
            segment_w_um: string.segment_w_um,
            fine_l_um: string.fine_l_um,
            fine_ohm: rppd_ohm(string.segment_w_um, string.fine_l_um),
            plate_w_um: plate.w_um,
            plate_l_um: plate.l_um,
            plate_f: plate_f(plate, "typ"),
            offset_tt_pct: self.typical().offset_untrimmed_pct,
            target_pct: spec.rampgen.offset_pct,
        }
    }

    pub fn report(&self, spec: &Spec) -> String {
        let mut r = String::new();
        let p = &self.params;
        writeln!(r, "rampgen: g = CIN/CF = {:.3}; CP = CM two plates of {} um each, CIN {} um, CF {} um", self.g, p.chargepump.c_half.w_um, p.c_in.w_um, p.c_f.w_um).unwrap();
        writeln!(
            r,
            "rampgen: offset string {FINE} fine rppd segments of {} x {} um, then {} of {} x {} um ({:.1} Ohm, the nominal offset at Is), on the NMOS diode MNF of {} x {} um ({:.3} V at tt); trim taps F8 to F12",
            um(p.string.segment_w_um),
            um(p.string.fine_l_um),
            p.string.coarse,
            um(p.string.segment_w_um),
            um(p.string.coarse_l_um),
            self.segment_ohm,
            um(p.string.diode.w_um),
            um(p.string.diode.l_um),
            self.typical().foot_v
        )
        .unwrap();
        writeln!(
            r,
            "rampgen:   {:<15} {:>6} {:>7} {:>8} {:>7} {:>10} {:>4} {:>10} {:>6} {:>7} {:>11} {:>11} {:>10} {:>10} {:>6} {:>6} {:>9} {:>9}",
            "corner", "ibias", "Cn_pF", "swing_v", "fs_v", "untrimmed", "code", "offset_pct", "foot_v", "vtap_v", "vramp_min_v", "vramp_max_v", "ota_cm_min", "ota_cm_max", "vh_v", "vl_v", "vop_min_v", "vom_max_v"
        )
        .unwrap();
        for c in self.corners.iter().chain(&self.corners_low).chain(&self.corners_high) {
            writeln!(
                r,
                "rampgen:   {:<15} {:>6.2} {:>7.3} {:>8.3} {:>7.3} {:>10.3} {:>4} {:>10.3} {:>6.3} {:>7.3} {:>11.3} {:>11.3} {:>10.3} {:>10.3} {:>6.3} {:>6.3} {:>9.3} {:>9.3}",
                c.corner, c.ibias_scale, c.cn_f * 1e12, c.swing_v, c.fs_v, c.offset_untrimmed_pct, c.trim_code, c.offset_pct, c.foot_v, c.vtap_v, c.vramp_min_v, c.vramp_max_v, c.ota_cm_min_v, c.ota_cm_max_v, c.vh_v, c.vl_v, c.vop_min_v, c.vom_max_v
            )
            .unwrap();
        }
        if let Some(w) = worst_reset(self) {
            let t = self.typical();
            writeln!(
                r,
                "rampgen: reset: VH and VL diodes of {} x {} um and {} x {} um at {} uA; at tt tau {:.1} ns, slew {:.1} ns, memory {:.2e}; most memory {:.2e} at {}, IBIAS x {} (tau {:.1} ns, slew {:.1} ns) against {:e}",
                um(p.chargepump.p_vh_diode.w_um), um(p.chargepump.p_vh_diode.l_um), um(p.chargepump.n_vl_diode.w_um), um(p.chargepump.n_vl_diode.l_um), spec.rampgen.reset_ua,
                t.reset_tau_s * 1e9, t.reset_slew_s * 1e9, t.reset_memory, w.reset_memory, w.corner, w.ibias_scale, w.reset_tau_s * 1e9, w.reset_slew_s * 1e9, spec.rampgen.reset_memory_max
            )
            .unwrap();
        }
        writeln!(r, "rampgen: least margin of each constraint (range ends keep ota.range_margin_v = {} V)", spec.ota.range_margin_v).unwrap();
        match worst_constraints(self, spec) {
            Ok(list) => {
                for c in list {
                    writeln!(r, "rampgen:   {:<15} {:.3} V against {:.3} V at {}, IBIAS x {}: margin {:.3} V", c.name, c.value, c.limit, c.corner, c.ibias_scale, c.margin).unwrap();
                }
            }
            Err(e) => writeln!(r, "rampgen:   {e}").unwrap(),
        }
        r
    }
}

/// Each corner's seir window (seir::simulated::WINDOW_SHARE of the edge) at nominal IBIAS: ramp 1's VRAMP at the window's ends, vtap + FS/0.9 x
/// (share - t_rst/tedge) as VRAMP rises from the tap once the reset ends, and the offset in LSB of
/// the model over the range that both ramps share (ramp 2 lies the offset lower).
pub fn trend_windows(design: &RampgenDesign, spec: &Spec) -> Vec<crate::sizing::ota::TrendWindow> {
    use crate::seir::simulated::WINDOW_SHARE;
    let t_rst_share = spec.rampgen.t_rst_us / spec.tedge_us;
    design
        .corners
        .iter()
        .map(|pred| {
            let at = |share: f64| pred.vtap_v + pred.fs_v / 0.9 * (share - t_rst_share);
            let (v_start_v, v_end_v) = (at(WINDOW_SHARE.0), at(WINDOW_SHARE.1));
            let delta = pred.offset_pct / 100.0 * pred.fs_v;
            let shared = v_end_v - v_start_v - delta;
            crate::sizing::ota::TrendWindow { corner: pred.corner.clone(), v_start_v, v_end_v, delta_lsb: delta / shared * crate::sizing::ota::SEIR_SPAN_LSB, g: design.g }
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn trim_code_either_side_of_each_step_boundary() {
        // from code 2 (10 fine segments) at 0.5 % target: code c wins below 5 (10 / (8.5 + c))... the
        // boundary between c and c + 1 lies where 0.5 x 10 / m - 8 = c + 0.5, m = 5 / (8.5 + c)
        for c in 0..4u32 {
            let boundary = 5.0 / (8.5 + c as f64);
            assert_eq!(trim_code(boundary * 1.001, 2, 0.5), Ok(c), "just above the boundary of {c}");
            assert_eq!(trim_code(boundary * 0.999, 2, 0.5), Ok(c + 1), "just below the boundary of {c}");
        }
        // both end codes, and codes wanted beyond the range
        assert_eq!(trim_code(0.625, 2, 0.5), Ok(0));
        assert_eq!(trim_code(5.0 / 12.0, 2, 0.5), Ok(4));
        assert_eq!(trim_code(1.0, 2, 0.5), Ok(0));
        assert_eq!(trim_code(0.2, 2, 0.5), Ok(4));
        // from another start the same offset per segment gives the same code
        assert_eq!(trim_code(0.45 * 12.0 / 10.0, 4, 0.5), trim_code(0.45, 2, 0.5));
    }

    #[test]
    fn trim_code_refuses_a_garbled_offset_target_or_code() {
        for (measured, code, target, named) in [
            (f64::NAN, 2, 0.5, "offset NaN % FS at trim code 2"),
            (-0.45, 2, 0.5, "offset -0.45 % FS at trim code 2"),
            (0.0, 2, 0.5, "offset 0 % FS at trim code 2"),
            (f64::INFINITY, 2, 0.5, "offset inf % FS at trim code 2"),
            (0.45, 2, f64::NAN, "target offset NaN % FS"),
            (0.45, 2, -0.5, "target offset -0.5 % FS"),
            (0.45, 5, 0.5, "trim code 5 is past the last code 4"),
        ] {
            let e = trim_code(measured, code, target).expect_err(named);
            assert!(e.contains(named), "{e}");
        }
        // a tiny positive offset and the last code still give a code
        assert_eq!(trim_code(1e-9, 2, 0.5), Ok(4));
        assert_eq!(trim_code(0.45, 4, 0.5), Ok(4));
    }

    #[test]
    fn a_garbled_prediction_fails_the_sizing_with_its_reason() {
        let mut spec = Spec::load(std::path::Path::new("specs/rampgen.toml")).unwrap();
        let tables = crate::sizing::ota::tables_for(&spec).unwrap();
        spec.rampgen.offset_pct = f64::NAN;
        let e = size(&spec, &tables).expect_err("a NaN target sized").to_string();
        // the string is sized for the target, so the nominal offset is NaN as well
        assert!(e.contains("rampgen.offset_pct") && e.contains("corner tt") && e.contains("trim: offset NaN % FS at trim code 2"), "{e}");
    }

    #[test]
    fn rppd_segment_by_hand() {
        // w = 0.5 um: 260 / 0.506 = 513.83 Ohm/um of body and 2 x 35 / 0.5 = 140 Ohm of ends
        assert!((rppd_ohm(0.5, 1.0) - 140.0 - 513.83).abs() < 0.01, "{}", rppd_ohm(0.5, 1.0));
        assert!((rppd_ohm(0.5, 2.08) - (513.834 * 2.08 + 140.0)).abs() < 0.01);
        // the length for a resistance gives it back within one grid step
        let l = rppd_length_um(1.0, 4800.0);
        assert!((rppd_ohm(1.0, l) - 4800.0).abs() < RPPD_RSH_OHM * 0.005);
    }

    fn spec() -> Spec {
        Spec::load(&std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("specs/rampgen.toml")).unwrap()
    }

    fn design(spec: &Spec) -> RampgenDesign {
        let tables = crate::sizing::ota::tables_for(spec).unwrap();
        size(spec, &tables).unwrap_or_else(|e| panic!("{e}"))
    }

    #[test]
    fn ota_input_cm_by_hand() {
        let spec = spec();
        let d = design(&spec);
        let tt = &d.corners[0];
        assert_eq!((tt.corner.as_str(), tt.ibias_scale), ("tt", 1.0));
        // INP follows VOM through CIN/(CIN + CF) = g/(1 + g); VOM carries C + CIN CF/(CIN + CF):
        // 0.4 uA x (19 - 0.5) us / (C + CIN/(1 + g)) at the end of ramp 1's window
        let (c, cin) = (2.0 * plate_f(&d.params.chargepump.c_half, "typ"), plate_f(&d.params.c_in, "typ"));
        let c_vom = c + cin / (1.0 + d.g);
        let rise = d.g / (1.0 + d.g) * 0.4e-6 * 18.5e-6 / c_vom;
        assert!((tt.ota_cm_max_v - (tt.vtap_v + rise)).abs() < 1e-12, "{}", tt.ota_cm_max_v);
        // at g = 0.549 the rise is 0.35 of VOM's, (1 + g) times smaller than g S/2
        assert!(rise < 0.5 * d.g * tt.swing_v / (1.0 + d.g) * 1.1 && rise > 0.5 * d.g * tt.swing_v / (1.0 + d.g) * 0.9, "{rise}");
        // least: ramp 2's window start, TAP on the code's fine tap, 0.5 us after the reset
        let fine = rppd_ohm(d.params.string.segment_w_um, d.params.string.fine_l_um);
        let delta = spec.rampgen.is_ua * 1e-6 * fine * crate::blocks::offset_string::tap_of_code(tt.trim_code) as f64;
        let least = tt.vtap_v - delta + d.g / (1.0 + d.g) * 0.4e-6 * 0.5e-6 / c_vom;
        assert!((tt.ota_cm_min_v - least).abs() < 1e-12, "{}", tt.ota_cm_min_v);
        // above the string's foot every figure scales with IBIAS; the foot is the diode's Vgs, which rises less
        let high = &d.corners_high[0];
        let above = |p: &RampPrediction, v: f64| v - p.foot_v;
        assert!((above(high, high.ota_cm_max_v) / above(tt, tt.ota_cm_max_v) - 1.1).abs() < 1e-9);
        assert!((above(high, high.vramp_max_v) / above(tt, tt.vramp_max_v) - 1.1).abs() < 1e-9);
        assert!(high.foot_v > tt.foot_v && high.foot_v < 1.1 * tt.foot_v, "{} {}", high.foot_v, tt.foot_v);
    }

    #[test]
    fn the_string_stands_on_its_diode_and_the_tap_sits_its_vgs_above() {
        let spec = spec();
        let tables = crate::sizing::ota::tables_for(&spec).unwrap();
        let d = design(&spec);
        let string = &d.params.string;
        let text = crate::blocks::rampgen::circuit(&d.params).spice();
        let total = string.lengths().len();
        assert!(text.contains(&format!("XR{total} S{} SFOOT VSS rppd", total - 1)), "{text}");
        assert!(text.contains("XMNF SFOOT SFOOT VSS VSS sg13_hv_nmos"), "{text}");
        assert!(!text.lines().any(|l| l.starts_with("XR") && l.split_whitespace().nth(2) == Some("VSS")), "a segment ends on VSS");
        assert!(string.diode.w_um >= FINGER_W_SIZING_MIN_UM && string.diode.l_um == spec.rampgen.string_diode_l_um, "{:?}", string.diode);

        // Vtap at tt: the diode's Vgs at Is and Is R of every segment, within half a coarse segment of the target
        let tt = d.typical();
        let vgs = diode_vgs(&tables, Kind::Nmos, "tt", &string.diode, 1e-6).unwrap();
        let ohm: f64 = string.lengths().iter().map(|l| rppd_ohm(string.segment_w_um, *l)).sum();
        assert!((tt.vtap_v - (vgs + 1e-6 * ohm)).abs() < 0.002, "{} against {vgs} + {}", tt.vtap_v, 1e-6 * ohm);
        assert!((tt.vtap_v - spec.rampgen.vtap_v).abs() <= 0.5e-6 * d.segment_ohm + 1e-9, "{}", tt.vtap_v);
        // the diode carries most of Vtap, so the resistance behind the tap is mostly its 1/gm
        assert!((0.5..0.9).contains(&tt.foot_v) && tt.foot_v > 0.5 * tt.vtap_v, "{} V, {} coarse segments", tt.foot_v, string.coarse);
    }

    /// A prediction whose every constraint has `margin` (negative: past its limit) at `corner`.
    fn at_margin(spec: &Spec, corner: &Corner, margin: f64) -> RampPrediction {
        let (o, m) = (&spec.ota, spec.ota.range_margin_v);
        RampPrediction {
            corner: corner.name.clone(),
            ibias_scale: 1.0,
            swing_v: spec.rampgen.swing_v_min + margin,
            vramp_max_v: corner.vdd_v - (o.output_headroom_v + m) - margin,
            vramp_min_v: o.output_min_v + m + margin,
            window_lo_v: o.window_min_v + margin,
            window_hi_v: corner.vdd_v - o.window_headroom_v - margin,
            ota_cm_min_v: o.input_cm_min_v + m + margin,
            ota_cm_max_v: o.input_cm_max_v - m - margin,
            ..Default::default()
        }
    }

    #[test]
    fn constraints_just_inside_and_just_past_each_limit() {
        let spec = spec();
        let corner = &spec.corners[1];
        for margin in [0.001, -0.001] {
            let list = constraints(&at_margin(&spec, corner, margin), &spec, corner);
            assert_eq!(list.iter().map(|c| c.name).collect::<Vec<_>>(), ["swing", "vramp_headroom", "vramp_floor", "ota_cm_min", "ota_cm_max", "window_floor", "window_top"]);
            for c in &list {
                assert!((c.margin - margin).abs() < 1e-9, "{c:?}");
            }
            // the window is held at nominal IBIAS only
            let low = RampPrediction { ibias_scale: 0.9, ..at_margin(&spec, corner, margin) };
            assert_eq!(constraints(&low, &spec, corner).len(), 5);
        }
    }

    fn design_of(spec: &Spec, corners: Vec<RampPrediction>) -> RampgenDesign {
        let mut d = design(spec);
        d.corners = corners;
        d.corners_low.clear();
        d.corners_high.clear();
        d
    }

    #[test]
    fn least_margin_in_both_orders_and_a_nan_ranks_least() {
        let spec = spec();
        let (a, b) = (&spec.corners[0], &spec.corners[4]);
        let (good, bad) = (at_margin(&spec, a, 0.02), at_margin(&spec, b, 0.01));
        for list in [vec![good.clone(), bad.clone()], vec![bad.clone(), good.clone()]] {
            let worst = worst_constraints(&design_of(&spec, list), &spec).unwrap();
            assert!(worst.iter().all(|c| c.corner == b.name && (c.margin - 0.01).abs() < 1e-9), "{worst:?}");
        }
        let nan = RampPrediction { swing_v: f64::NAN, ..at_margin(&spec, b, 0.5) };
        for list in [vec![good.clone(), nan.clone()], vec![nan.clone(), good.clone()]] {
            let d = design_of(&spec, list);
            let swing = worst_constraints(&d, &spec).unwrap().into_iter().find(|c| c.name == "swing").unwrap();
            assert!(swing.margin.is_nan() && swing.corner == b.name, "{swing:?}");
            let e = judge(&d, &spec).unwrap_err();
            assert!(e.key == "rampgen.swing_v_min" && e.reason.contains(&b.name), "{e}");
        }
    }

    #[test]
    fn judge_names_key_and_corner_of_a_miss() {
        let spec = spec();
        let corner = &spec.corners[2];
        assert!(judge(&design_of(&spec, vec![at_margin(&spec, corner, 0.0)]), &spec).is_ok());
        for (k, key) in ["rampgen.swing_v_min", "ota.output_headroom_v", "ota.output_min_v", "ota.input_cm_min_v", "ota.input_cm_max_v"].iter().enumerate() {
            let mut pred = at_margin(&spec, corner, 0.0);
            // move the k-th figure 1 mV past its limit
            match k {
                0 => pred.swing_v -= 0.001,
                1 => pred.vramp_max_v += 0.001,
                2 => pred.vramp_min_v -= 0.001,
                3 => pred.ota_cm_min_v -= 0.001,
                _ => pred.ota_cm_max_v += 0.001,
            }
            let e = judge(&design_of(&spec, vec![pred]), &spec).unwrap_err();
            assert!(e.key == *key && e.reason.contains(&corner.name), "{k}: {e}");
        }
        let unlisted = RampPrediction { corner: "unlisted".into(), ..at_margin(&spec, corner, 0.1) };
        let e = judge(&design_of(&spec, vec![unlisted]), &spec).unwrap_err();
        assert!(e.reason.contains("predicted corner unlisted is not in the specification"), "{e}");
    }

    #[test]
    fn the_committed_design_keeps_every_margin() {
        let spec = spec();
        let d = design(&spec);
        let worst = worst_constraints(&d, &spec).unwrap();
        assert_eq!(worst.len(), 7);
        assert!(worst.iter().all(|c| c.margin >= 0.0), "{worst:?}");
        // the headroom binds at IBIAS +10 % in fs_bcs_lo with res wcs (2.97 V, cap bcs, the tap 10 % high),
        // the floor at IBIAS -10 % in ff_bcs_hi with res bcs
        let find = |name: &str| worst.iter().find(|c| c.name == name).unwrap();
        assert_eq!((find("vramp_headroom").corner.as_str(), find("vramp_headroom").ibias_scale), ("fs_bcs_lo_rwcs", 1.1));
        assert_eq!((find("vramp_floor").corner.as_str(), find("vramp_floor").ibias_scale), ("ff_bcs_hi_rbcs", 0.9));
    }

    #[test]
    fn plate_for_5_pf() {
        let p = plate_for(5e-12);
        assert!((plate_f(&p, "typ") - 5e-12).abs() < 0.01e-12, "{p:?}");
        assert!(plate_f(&p, "wcs") > plate_f(&p, "typ") && plate_f(&p, "bcs") < plate_f(&p, "typ"));
    }
}
