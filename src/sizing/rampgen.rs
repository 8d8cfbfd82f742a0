//! Sizing of the ramp generator by the plan's design equations (plan Section 3; review R1, R2, R3, R6).
//!
//! Slope and swing on the whole node capacitance Cn = C + CIN (+ Cpar, none on the schematic):
//! dVd/dt = (I1 + I2)/Cn, swing S = (I1 + I2) tedge / Cn (R1). Full scale over the window:
//! FS = 0.9 g (I1 + I2) tedge / Cn with g = CIN/CF (R2). Offset Delta = Is R_u, each rppd segment
//! R_u = Rsh l/(w + dW) + 2 Rc/w (R6), centred on offset_pct of FS at tt. VRAMP starts at the tap
//! T0 = segments x Delta and tops at T0 + g (I1 + I2)(tedge - t_rst)/Cn (R3).

use crate::blocks::ota::Mos;
use crate::blocks::rampgen::{Plate, RampgenParams};
use crate::device::{Mos as Kind, Tables};
use crate::sizing::ota::{cap_corner_factor, fingers, on_grid, CMIM_AREA_F_UM2, CMIM_PERIMETER_F_UM};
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

/// One rppd segment of w x l, Ohm.
pub fn rppd_ohm(w_um: f64, l_um: f64) -> f64 {
    RPPD_RSH_OHM * l_um / (w_um + RPPD_DW_UM) + 2.0 * RPPD_RC_OHM_UM / w_um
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

/// Predicted figures of one corner.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct RampPrediction {
    pub corner: String,
    /// Node capacitance C + CIN, F.
    pub cn_f: f64,
    pub swing_v: f64,
    pub fs_v: f64,
    pub offset_pct: f64,
    pub vtap_v: f64,
    /// VRAMP's lowest point: the end of a period, below the tap by g (I1 + I2) t_rst / Cn, since the
    /// falling Vd edge integrates t_rst less than the rising one.
    pub vramp_min_v: f64,
    pub vramp_max_v: f64,
    /// Reset levels of VOP and VOM (PMOS and NMOS diodes at 1 uA).
    pub vh_v: f64,
    pub vl_v: f64,
    /// Lowest VOP (VH - S/2) and highest VOM (VL + S/2) over a period.
    pub vop_min_v: f64,
    pub vom_max_v: f64,
}

/// The sized ramp generator and its predictions.
#[derive(Clone, Debug, PartialEq)]
pub struct RampgenDesign {
    pub params: RampgenParams,
    pub g: f64,
    pub segment_ohm: f64,
    pub corners: Vec<RampPrediction>,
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

pub fn size(spec: &Spec, tables: &Tables) -> Result<RampgenDesign, SpecError> {
    let r = &spec.rampgen;
    let tedge = spec.tedge_us * 1e-6;
    let (icp, is) = (r.icp_ua * 1e-6, r.is_ua * 1e-6);
    let dev = |kind, i, what: &str| mirror(tables, kind, spec, i).map_err(|e| error(spec, "rampgen.mirror_gm_id", r.mirror_gm_id, format!("{what}: {e}")));
    let casc = |kind, i, what: &str| cascode(tables, kind, i).map_err(|e| error(spec, "rampgen.icp_ua", r.icp_ua, format!("{what}: {e}")));
    let fixed = |w: f64, l: f64| Mos { w_um: w, l_um: l, ng: 1 };
    let params_without_string = |segment_l_um: f64, segments: u32| -> Result<RampgenParams, SpecError> {
        Ok(RampgenParams {
            n_ref: dev(Kind::Nmos, r.ibias_ua * 1e-6, "NMOS reference")?,
            n_i2: dev(Kind::Nmos, icp, "I2")?,
            n_pref: dev(Kind::Nmos, is, "PMOS reference feed")?,
            n_ota: dev(Kind::Nmos, spec.ota.ibias_ua * 1e-6, "OTA bias")?,
            n_vcp: dev(Kind::Nmos, AUX_A, "VCP feed")?,
            n_vh: dev(Kind::Nmos, AUX_A, "VH feed")?,
            n_cascode_ref: casc(Kind::Nmos, r.ibias_ua * 1e-6, "NMOS reference cascode")?,
            n_cascode_i2: casc(Kind::Nmos, icp, "I2 cascode")?,
            n_cascode_pref: casc(Kind::Nmos, is, "PMOS reference feed cascode")?,
            n_vcn_diode: fixed(1.0, 4.0),
            n_vl_diode: fixed(1.0, 4.0),
            p_ref: dev(Kind::Pmos, is, "PMOS reference")?,
            p_i1: dev(Kind::Pmos, icp, "I1")?,
            p_is: dev(Kind::Pmos, is, "Is")?,
            p_vcn: dev(Kind::Pmos, AUX_A, "VCN feed")?,
            p_vl: dev(Kind::Pmos, AUX_A, "VL feed")?,
            p_cascode_ref: casc(Kind::Pmos, is, "PMOS reference cascode")?,
            p_cascode_i1: casc(Kind::Pmos, icp, "I1 cascode")?,
            p_cascode_is: casc(Kind::Pmos, is, "Is cascode")?,
            p_vcp_diode: fixed(1.0, 4.0),
            // wide and short: VH = VDD - |Vgs| high enough that VOP stays above the sink's compliance
            p_vh_diode: fixed(4.0, 1.0),
            switch_n: fixed(1.0, 0.5),
            switch_p: fixed(2.0, 0.5),
            inverter_n: fixed(1.0, 0.5),
            inverter_p: fixed(2.0, 0.5),
            c_int: plate_for(r.c_int_pf * 1e-12),
            c_in: plate_for(spec.ota.cin_pf * 1e-12),
            c_f: plate_for(spec.ota.cf_pf * 1e-12),
            segment_w_um: r.rppd_w_um,
            segment_l_um,
            segments,
        })
    };
    let first = params_without_string(1.0, 1)?;
    let g = plate_f(&first.c_in, "typ") / plate_f(&first.c_f, "typ");
    let tt = spec.corners.iter().find(|c| c.process == "tt" && c.cap == "typ").ok_or_else(|| error(spec, "corner", 0.0, "no tt corner with cap typ to centre the offset on".into()))?;
    let cn_tt = plate_f(&first.c_int, &tt.cap) + plate_f(&first.c_in, &tt.cap);
    let fs_tt = 0.9 * g * 2.0 * icp * tedge / cn_tt;
    let delta = r.offset_pct / 100.0 * fs_tt;
    let segment_l_um = rppd_length_um(r.rppd_w_um, delta / is);
    if segment_l_um < 0.5 {
        return Err(error(spec, "rampgen.is_ua", r.is_ua, format!("an offset segment of {:.1} Ohm is shorter than 0.5 um of rppd", delta / is)));
    }
    let segment_ohm = rppd_ohm(r.rppd_w_um, segment_l_um);
    let segments = (r.vtap_v / (is * segment_ohm)).round().max(2.0) as u32;
    let params = params_without_string(segment_l_um, segments)?;
    let corners = spec.corners.iter().map(|c| predict(&params, spec, tables, c, g, segment_ohm)).collect::<Result<Vec<_>, _>>()?;
    Ok(RampgenDesign { params, g, segment_ohm, corners })
}

fn predict(p: &RampgenParams, spec: &Spec, tables: &Tables, corner: &Corner, g: f64, segment_ohm: f64) -> Result<RampPrediction, SpecError> {
    let r = &spec.rampgen;
    let tedge = spec.tedge_us * 1e-6;
    let (icp, is) = (r.icp_ua * 1e-6, r.is_ua * 1e-6);
    let cn = plate_f(&p.c_int, &corner.cap) + plate_f(&p.c_in, &corner.cap);
    let delta = is * segment_ohm;
    let fs = 0.9 * g * 2.0 * icp * tedge / cn;
    let vtap = p.segments as f64 * delta;
    let at = |e: String| error(spec, "rampgen", 0.0, format!("corner {}: {e}", corner.name));
    let vh = corner.vdd_v - diode_vgs(tables, Kind::Pmos, &corner.process, &p.p_vh_diode, AUX_A).map_err(at)?;
    let vl = diode_vgs(tables, Kind::Nmos, &corner.process, &p.n_vl_diode, AUX_A).map_err(at)?;
    Ok(RampPrediction {
        corner: corner.name.clone(),
        cn_f: cn,
        swing_v: 2.0 * icp * tedge / cn,
        fs_v: fs,
        offset_pct: 100.0 * delta / fs,
        vtap_v: vtap,
        vramp_min_v: vtap - g * 2.0 * icp * r.t_rst_us * 1e-6 / cn,
        vramp_max_v: vtap + g * 2.0 * icp * (tedge - r.t_rst_us * 1e-6) / cn,
        vh_v: vh,
        vl_v: vl,
        vop_min_v: vh - icp * tedge / cn,
        vom_max_v: vl + icp * tedge / cn,
    })
}

impl RampgenDesign {
    pub fn report(&self) -> String {
        let mut r = String::new();
        let p = &self.params;
        writeln!(r, "rampgen: g = CIN/CF = {:.3}; CP = CM plate {} um, CIN {} um, CF {} um", self.g, p.c_int.w_um, p.c_in.w_um, p.c_f.w_um).unwrap();
        writeln!(r, "rampgen: offset string {} rppd segments of {} x {} um, {:.1} Ohm each", p.segments, p.segment_w_um, p.segment_l_um, self.segment_ohm).unwrap();
        writeln!(r, "rampgen:   {:<10} {:>8} {:>8} {:>8} {:>10} {:>8} {:>12} {:>6} {:>6} {:>9} {:>9}", "corner", "Cn_pF", "swing_v", "fs_v", "offset_pct", "vtap_v", "vramp_max_v", "vh_v", "vl_v", "vop_min_v", "vom_max_v").unwrap();
        for c in &self.corners {
            writeln!(
                r,
                "rampgen:   {:<10} {:>8.3} {:>8.3} {:>8.3} {:>10.3} {:>8.3} {:>12.3} {:>6.3} {:>6.3} {:>9.3} {:>9.3}",
                c.corner, c.cn_f * 1e12, c.swing_v, c.fs_v, c.offset_pct, c.vtap_v, c.vramp_max_v, c.vh_v, c.vl_v, c.vop_min_v, c.vom_max_v
            )
            .unwrap();
        }
        r
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rppd_segment_by_hand() {
        // w = 0.5 um: 260 / 0.506 = 513.83 Ohm/um of body and 2 x 35 / 0.5 = 140 Ohm of ends
        assert!((rppd_ohm(0.5, 1.0) - 140.0 - 513.83).abs() < 0.01, "{}", rppd_ohm(0.5, 1.0));
        assert!((rppd_ohm(0.5, 2.08) - (513.834 * 2.08 + 140.0)).abs() < 0.01);
        // the length for a resistance gives it back within one grid step
        let l = rppd_length_um(1.0, 4800.0);
        assert!((rppd_ohm(1.0, l) - 4800.0).abs() < RPPD_RSH_OHM * 0.005);
    }

    #[test]
    fn plate_for_5_pf() {
        let p = plate_for(5e-12);
        assert!((plate_f(&p, "typ") - 5e-12).abs() < 0.01e-12, "{p:?}");
        assert!(plate_f(&p, "wcs") > plate_f(&p, "typ") && plate_f(&p, "bcs") < plate_f(&p, "typ"));
    }
}
