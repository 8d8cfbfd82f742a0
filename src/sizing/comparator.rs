use crate::blocks::comparator::ComparatorParams;
use crate::blocks::ota::Mos;
use crate::blocks::parts::Plate;
use crate::circuit::um;
use crate::device::{self, Mos as Kind, Tables};
use crate::sizing::grid::{fingers, on_grid, FINGER_W_MIN_UM, GRID_UM};
use crate::sizing::ota::{CMIM_AREA_F_UM2, CMIM_PERIMETER_F_UM};
pub use crate::sizing::rampgen::plate_f;
use crate::spec::comparator::{CmpCorner, ComparatorSpec};
use crate::spec::SpecError;
use std::fmt::Write as _;

/// Every device that no current or inversion level asks to be wider is drawn at the narrowest
/// finger, since width at D2 and N2 is delay.
pub const MIN_W_UM: f64 = FINGER_W_MIN_UM;
/// The kit's shortest hv lengths, um.
pub const MIN_L_N_UM: f64 = 0.45;
pub const MIN_L_P_UM: f64 = 0.4;
/// Width of the input plates, um: the column pitch less room for the plates' rules on both sides.
pub const PLATE_W_UM: f64 = 7.5;
/// Mismatch of a cap_cmim plate: 1 % over the square root of its area in um2 (the kit's
/// capacitors_mod_mismatch.lib, cap_carea_mm).
pub const CMIM_SIGMA_UM: f64 = 0.01;
/// Gate oxide capacitance of the hv devices, F/um2: the slope of cgg/W over L in the gm/ID tables
/// (sg13_hv_nmos at Vgs 0.8 V, L from 2 to 8 um: 3.6 fF/um2).
pub const COX_F_UM2: f64 = 3.6e-15;
/// Gate-drain overlap per width, F/um: half of cgg/W at the table's weakest inversion at L = 0.45 um
/// (0.52 fF/um at Vgs 0.59 V), the depletion charge counted in.
pub const COV_F_UM: f64 = 0.26e-15;
/// Drain junction per width of a finger's end drain, F/um, a bound for the nodes' own capacitance.
pub const CJ_F_UM: f64 = 0.6e-15;
/// The threshold read from the tables: |Vgs| where gm/ID falls to this level.
pub const VT_GM_ID: f64 = 10.0;

#[derive(Clone, Debug, Default, PartialEq)]
pub struct CmpPrediction {
    pub corner: String,
    /// X's and D1's level at AZ, the tail's.
    pub vx_v: f64,
    /// The ramp's slope at X, V/us.
    pub slope_x_v_per_us: f64,
    pub ctot_f: f64,
    pub a1: f64,
    pub a2: f64,
    pub tau1_ns: f64,
    pub tau2_ns: f64,
    /// Time for the ramp to overcome the offset, and the chain's lag beyond the balance.
    pub t_offset_ns: f64,
    pub t_lag_ns: f64,
    pub delay_ns: f64,
    /// The no-signal decision starts at rest rather than lagging: what is left of the lag's
    /// transient when OUT crosses.
    pub spread_ns: f64,
    /// Offset after AZ referred to the column: the X switch's extra charge over Cc, and one sigma
    /// of the switches' charge mismatch.
    pub offset_mv: f64,
    pub offset_sigma_mv: f64,
    /// The part of offset_mv that the X switch's width for the layout (switch_x_layout_um) gives by
    /// the same equation, which the drawn cell's wiring takes back.
    pub offset_layout_mv: f64,
    /// N2's swing through M5's gate-drain overlap onto D2, D2's through SD's overlap onto X, then X
    /// onto the ramp node through Cr.
    pub kickback_uv: f64,
    pub idd_ua: f64,
}

#[derive(Clone, Debug)]
pub struct CmpDesign {
    pub params: ComparatorParams,
    pub ratio: f64,
    pub corners: Vec<CmpPrediction>,
    /// Charge per um of switch width left on X as AZ opens, at the typical corner, C/um.
    pub q_w_c_um: f64,
}

/// The plate of width `w_um` whose typical capacitance is at least `c_f`.
pub fn plate_of(c_f: f64, w_um: f64) -> Plate {
    let l = (c_f - 2.0 * CMIM_PERIMETER_F_UM * w_um) / (CMIM_AREA_F_UM2 * w_um + 2.0 * CMIM_PERIMETER_F_UM);
    Plate { w_um, l_um: up_to_grid(l) }
}

/// A length rounded up to the 5 nm grid.
fn up_to_grid(um: f64) -> f64 {
    (um / GRID_UM - 1e-6).ceil() * GRID_UM
}

/// The least Cc area for the column gain Cr/Cc to hold `mismatch_3sigma` (a share): sigma(Cr/Cc)
/// = 1 % x sqrt(1/Ac + 1/Ar) with Ar = ratio x Ac.
pub fn cc_area_um2(mismatch_3sigma: f64, ratio: f64) -> f64 {
    let sigma = mismatch_3sigma / 3.0;
    (CMIM_SIGMA_UM / sigma).powi(2) * (1.0 + 1.0 / ratio)
}

/// The charge per um of width that a switch leaves on its hold node as its gate swings by
/// `vgate_v` and turns it off with the node at `vnode_v` from the gate's off level: its whole channel
/// charge and its overlap's share of the edge. The whole channel goes to the hold node because the
/// other end is a diode or a stage's output, some 100 kOhm with about 10 fF, slower than the 5 ns
/// edge.
pub fn switch_charge_c_um(l_um: f64, vgate_v: f64, vnode_v: f64, vt_v: f64) -> f64 {
    COX_F_UM2 * l_um * (vgate_v - vnode_v - vt_v).max(0.0) + COV_F_UM * vgate_v
}

/// The charge that S6 leaves on G6 as AZB rises: half its channel, since until it opens it ties G6
/// to N2, whose few fF then take the other half, and its overlap's share of the edge.
pub fn stage2_switch_charge_c(s6: &Mos, vdd_v: f64, vsg6_v: f64, vt_v: f64) -> f64 {
    s6.w_um * (0.5 * COX_F_UM2 * s6.l_um * (vdd_v - vsg6_v - vt_v).max(0.0) + COV_F_UM * vdd_v)
}

fn spec_error(spec: &ComparatorSpec, key: &str, value: String, reason: String) -> SpecError {
    SpecError { file: spec.path.clone(), key: key.into(), value, reason }
}

fn table_error(spec: &ComparatorSpec, e: impl std::fmt::Display) -> SpecError {
    spec_error(spec, "kit", spec.kit.clone(), format!("device table can't be used: {e}"))
}

/// Loads the committed gm/ID tables for the specification's processes.
pub fn tables_for(spec: &ComparatorSpec) -> Result<Tables, SpecError> {
    if spec.kit != device::KIT {
        return Err(spec_error(spec, "kit", spec.kit.clone(), format!("no device tables for this kit (azuslope has {})", device::KIT)));
    }
    let processes: Vec<&str> = spec.corners.iter().map(|c| c.process.as_str()).collect();
    Tables::load_dir(&device::data_dir(), &spec.kit, &processes).map_err(|e| table_error(spec, e))
}

/// Sizes the comparator for the specification.
pub fn size(spec: &ComparatorSpec, tables: &Tables) -> Result<CmpDesign, SpecError> {
    let d = &spec.design;
    let typ = spec.typical();
    let ratio = spec.ratio();
    let i1 = d.tail_ua * 1e-6;
    // the plates: Cc from the gain's matching, Cr at ratio x Cc, the hold plate as large as both
    let cc_area = cc_area_um2(d.gain_mismatch_3sigma_pct / 100.0, ratio);
    let c_col = Plate { w_um: PLATE_W_UM, l_um: up_to_grid(cc_area / PLATE_W_UM) };
    let c_ramp = plate_of(ratio * plate_f(&c_col, "typ"), PLATE_W_UM);
    let c_hold = plate_of(plate_f(&c_col, "typ") + plate_f(&c_ramp, "typ"), PLATE_W_UM);

    let t = |mos: Kind| tables.get(mos, &typ.process).map_err(|e| table_error(spec, e));
    let (tn, tp) = (t(Kind::Nmos)?, t(Kind::Pmos)?);
    // input pair at its inversion level and half the tail; tail at a moderate level so that it
    // stays a current source down to a few hundred mV
    let vds_pair = 1.0;
    let input_point = tp.at(d.input_l_um, d.input_gm_id, vds_pair).map_err(|e| table_error(spec, e))?;
    let input = fingers(0.5 * i1 / input_point.id_w_a_um, d.input_l_um);
    let tail_point = tp.at(d.tail_l_um, d.tail_gm_id, 0.5).map_err(|e| table_error(spec, e))?;
    let tail = fingers(i1 / tail_point.id_w_a_um, d.tail_l_um);
    let load = fingers(MIN_W_UM, d.load_l_um);
    // the second stage's NMOS at stage2_ratio x the load's W/L: wider where that reaches the
    // narrowest finger, else longer
    let stage2_n = if d.stage2_ratio * load.w_um >= MIN_W_UM {
        fingers(d.stage2_ratio * load.w_um, d.load_l_um)
    } else {
        Mos { w_um: MIN_W_UM, l_um: on_grid(d.load_l_um * MIN_W_UM / (d.stage2_ratio * load.w_um)), ng: 1 }
    };
    let stage2_p = fingers(MIN_W_UM, d.stage2_p_l_um);
    let switch_y = fingers(MIN_W_UM, MIN_L_N_UM);
    let logic_n = fingers(MIN_W_UM, MIN_L_N_UM);
    let logic_p = fingers(MIN_W_UM, MIN_L_P_UM);
    let switch_stage2 = fingers(MIN_W_UM, MIN_L_P_UM);

    // X's AZ level: D1, the load's diode at half the tail
    let vx = diode_vgs(tn, load.l_um, 0.5 * i1 / load.w_um).map_err(|e| table_error(spec, e))?;
    let vt_n = tn.at(MIN_L_N_UM, VT_GM_ID, 0.1).map_err(|e| table_error(spec, e))?.vgs_v;
    let q_w = switch_charge_c_um(MIN_L_N_UM, typ.vdd_v, vx, vt_n);
    // the second stage's hold plate: S6's charge moves M6's current by at most stage2_hold_step_max
    let i2 = d.stage2_ratio * 0.5 * i1;
    let p6 = tp.at_id_w(stage2_p.l_um, i2 / stage2_p.w_um, 1.0).map_err(|e| table_error(spec, e))?;
    let vt_p = tp.at(MIN_L_P_UM, VT_GM_ID, 0.1).map_err(|e| table_error(spec, e))?.vgs_v;
    let q6 = stage2_switch_charge_c(&switch_stage2, typ.vdd_v, p6.vgs_v, vt_p);
    let c6_f = q6 * p6.gm_id_v / d.stage2_hold_step_max;
    let c_stage2 = plate_of(c6_f, PLATE_W_UM);
    let draft = ComparatorParams {
        bias_a: i1, c_col, c_ramp, c_hold, c_stage2, switch_x: switch_y, switch_y, leak_match: switch_y, tail, input, load, stage2_n, stage2_p, switch_stage2, logic_n, logic_p,
    };
    // with equal switches only S6's charge is left, which moves the trip against the ramp; the X
    // switch's extra width makes up the rest of offset_target with its extra charge on X
    let s6_mv = predict(&draft, spec, typ, tables)?.offset_mv;
    let extra_w = (d.offset_target_mv - s6_mv).max(0.0) * 1e-3 * plate_f(&c_col, &typ.cap) / q_w;
    let switch_x = Mos { w_um: on_grid(switch_y.w_um + extra_w + d.switch_x_layout_um), l_um: MIN_L_N_UM, ng: 1 };

    let params = ComparatorParams { switch_x, ..draft };
    let mut corners = Vec::new();
    for corner in &spec.corners {
        corners.push(predict(&params, spec, corner, tables)?);
    }
    Ok(CmpDesign { params, ratio, corners, q_w_c_um: q_w })
}

fn a1_of(gm1: f64, gds2: f64, gds4: f64) -> f64 {
    gm1 / (gds2 + gds4)
}

/// X's total capacitance: both plates, the pair's gate, the overlaps and junctions of SX and SD.
fn ctot_of(p: &ComparatorParams, cc: f64, cr: f64, cgg_w_input: f64) -> f64 {
    cc + cr + cgg_w_input * p.input.w_um + (COV_F_UM + CJ_F_UM) * (p.switch_x.w_um + p.leak_match.w_um)
}

/// |Vgs| of a diode-connected device carrying ID/W = `id_w` (Vds = Vgs, by iteration).
fn diode_vgs(table: &device::Table, l_um: f64, id_w: f64) -> Result<f64, device::DeviceError> {
    let mut vds = 0.8;
    for _ in 0..20 {
        let p = table.at_id_w(l_um, id_w, vds)?;
        if (p.vgs_v - vds).abs() < 1e-4 {
            return Ok(p.vgs_v);
        }
        vds = p.vgs_v;
    }
    Ok(vds)
}

/// The figures of one corner from the device tables.
pub fn predict(p: &ComparatorParams, spec: &ComparatorSpec, corner: &CmpCorner, tables: &Tables) -> Result<CmpPrediction, SpecError> {
    let te = |e: device::DeviceError| table_error(spec, e);
    let tn = tables.get(Kind::Nmos, &corner.process).map_err(te)?;
    let tp = tables.get(Kind::Pmos, &corner.process).map_err(te)?;
    let i1 = p.bias_a;
    let ih = 0.5 * i1;
    let vdd = corner.vdd_v;
    let vx = diode_vgs(tn, p.load.l_um, ih / p.load.w_um).map_err(te)?;
    // at AZ the pair's drain is its own gate and its source a |Vgs| above, so |Vds| = |Vgs|; the
    // bulk is on VDD
    let guess = tp.at_id_w(p.input.l_um, ih / p.input.w_um, 1.0).map_err(te)?;
    let vsb = (vdd - vx - guess.vgs_v).clamp(0.0, 3.0);
    let pin = tables.at_id_w_vsb(Kind::Pmos, &corner.process, p.input.l_um, ih / p.input.w_um, guess.vgs_v, vsb).map_err(te)?;
    let gm1 = pin.gm_id_v * ih;
    let gds2 = pin.gds_id_v * ih;
    let p4 = tn.at_id_w(p.load.l_um, ih / p.load.w_um, vx).map_err(te)?;
    let gds4 = p4.gds_id_v * ih;
    let i2 = ih * (p.stage2_n.w_um / p.stage2_n.l_um) / (p.load.w_um / p.load.l_um);
    let p5 = tn.at_id_w(p.stage2_n.l_um, i2 / p.stage2_n.w_um, 0.5 * vdd).map_err(te)?;
    let p6 = tp.at_id_w(p.stage2_p.l_um, i2 / p.stage2_p.w_um, 0.5 * vdd).map_err(te)?;
    let (gm5, go2) = (p5.gm_id_v * i2, (p5.gds_id_v + p6.gds_id_v) * i2);
    let go1 = gds2 + gds4;
    let a1 = gm1 / go1;
    let a2 = gm5 / go2;
    // node capacitances: D2 carries M5's gate, the overlaps of M2 and M4 and both drains; N2 the
    // NOR's two gates, the overlaps and drains of M5, M6 and S6
    let logic_gates = p.logic_n.w_um * p.logic_n.l_um * COX_F_UM2 + p.logic_p.w_um * p.logic_p.l_um * COX_F_UM2;
    let c_d2 = p5.cgg_w_f_um * p.stage2_n.w_um + (COV_F_UM + CJ_F_UM) * (p.input.w_um + p.load.w_um + p.switch_y.w_um);
    let c_n2 = logic_gates + (COV_F_UM + CJ_F_UM) * (p.stage2_n.w_um + p.stage2_p.w_um + p.switch_stage2.w_um);
    let tau1 = c_d2 / go1;
    let tau2 = c_n2 / go2;
    // X's total: both plates, the pair's gate and the switch's overlap and junction
    let cc = plate_f(&p.c_col, &corner.cap);
    let cr = plate_f(&p.c_ramp, &corner.cap);
    let ctot = ctot_of(p, cc, cr, pin.cgg_w_f_um);
    let slope_x = spec.ramp.slope_v_per_us * cr / ctot;
    // offset: the X switch's extra charge over Cc; the tables' threshold at this corner
    let vt_n = tn.at(MIN_L_N_UM, VT_GM_ID, 0.1).map_err(te)?.vgs_v;
    let q_w = switch_charge_c_um(p.switch_x.l_um, vdd, vx, vt_n);
    // S6's charge as AZB rises lifts G6 and so cuts M6's current: the second stage trips at a lower
    // D2, which the first stage reaches before the balance (a negative offset at X)
    let vt_p = tp.at(MIN_L_P_UM, VT_GM_ID, 0.1).map_err(te)?.vgs_v;
    let q6 = stage2_switch_charge_c(&p.switch_stage2, vdd, p6.vgs_v, vt_p);
    let c6 = plate_f(&p.c_stage2, &corner.cap) + p6.cgg_w_f_um * p.stage2_p.w_um;
    let di6 = q6 / c6 * p6.gm_id_v;
    let s6_x = di6 * i2 / gm5 / a1_of(gm1, gds2, gds4);
    let offset_v = (p.switch_x.w_um - p.switch_y.w_um) * q_w / cc - s6_x * ctot / cc;
    // each switch's channel charge varies with its threshold: sigma Vt = 5 mV um / sqrt(WL) (the
    // hv devices' Pelgrom figure, an estimate), half of it onto each side
    let sigma_q = |m: &Mos| 0.5 * COX_F_UM2 * m.w_um * m.l_um * 5e-3 / (m.w_um * m.l_um).sqrt();
    let offset_sigma_v = (sigma_q(&p.switch_x).powi(2) + sigma_q(&p.switch_y).powi(2)).sqrt() / cc;
    // delay: the ramp first overcomes the offset at X, then the chain, quasi-static with gains A1
    // and A2 and lagging by its two time constants, moves N2 by half the supply
    let offset_x = offset_v * cc / ctot;
    let t_offset = offset_x / (slope_x * 1e6);
    let t_lag = 0.5 * vdd / (a1 * a2 * slope_x * 1e6) + tau1 + tau2;
    // the no-signal run starts at rest: the part of each lag not yet built up when OUT crosses
    let t_cross = t_offset + t_lag;
    let spread = tau1 * (-t_cross / tau1).exp() + tau2 * (-t_cross / tau2).exp();
    // kickback: the fast edge is N2's, a swing of VDD that reaches D2 through M5's gate-drain
    // overlap and X through SD's drain overlap; X moves the ramp node through Cr. D2's own swing
    // follows the ramp slowly (A1 x the ramp's slope at X), too slowly to move the bus.
    let d2_step = vdd * COV_F_UM * p.stage2_n.w_um / c_d2;
    let x_step = d2_step * COV_F_UM * p.leak_match.w_um / ctot;
    let kick = x_step * cr / (spec.ramp.cbus_pf * 1e-12 + cr);
    Ok(CmpPrediction {
        corner: corner.name.clone(),
        vx_v: vx,
        slope_x_v_per_us: slope_x,
        ctot_f: ctot,
        a1,
        a2,
        tau1_ns: tau1 * 1e9,
        tau2_ns: tau2 * 1e9,
        t_offset_ns: t_offset * 1e9,
        t_lag_ns: t_lag * 1e9,
        delay_ns: t_cross * 1e9,
        spread_ns: spread * 1e9,
        offset_mv: offset_v * 1e3,
        offset_sigma_mv: offset_sigma_v * 1e3,
        offset_layout_mv: spec.design.switch_x_layout_um * q_w / cc * 1e3,
        kickback_uv: kick * 1e6,
        idd_ua: (i1 + i2) * 1e6,
    })
}

impl CmpDesign {
    /// Sizes, the choices' reasons and the predicted figures per corner, as markdown.
    pub fn report(&self, spec: &ComparatorSpec) -> String {
        let p = &self.params;
        let mut out = String::new();
        let cc = plate_f(&p.c_col, "typ");
        let cr = plate_f(&p.c_ramp, "typ");
        writeln!(out, "Cr/Cc = {:.4} (plates {:.4} at tt): the column's signal range of {} V onto VRAMP's least window span of {} V, so that the largest signal is decided inside the window at every corner of the ramp generator and both ends of IBIAS's tolerance; at tt the range takes {:.0} % of the window.", self.ratio, cr / cc, spec.column.signal_max_v, spec.ramp.window_span_min_v, 100.0 * spec.ramp.window_span_min_v / spec.ramp.window_span_tt_v).unwrap();
        writeln!(out).unwrap();
        let plate = |pl: &Plate| format!("{} x {} um, {:.1} fF", um(pl.w_um), um(pl.l_um), plate_f(pl, "typ") * 1e15);
        let dev = |m: &Mos| format!("{} / {} um", um(m.w_um), um(m.l_um));
        writeln!(out, "| device | size | why |").unwrap();
        writeln!(out, "|---|---|---|").unwrap();
        writeln!(out, "| CC (COL to X) | {} | Cr/Cc within {} % (3 sigma) from column to column: at least {:.1} um2 |", plate(&p.c_col), spec.design.gain_mismatch_3sigma_pct, cc_area_um2(spec.design.gain_mismatch_3sigma_pct / 100.0, self.ratio)).unwrap();
        writeln!(out, "| CR (VRAMP to X) | {} | Cr/Cc |", plate(&p.c_ramp)).unwrap();
        writeln!(out, "| CH (Y to VSS) | {} | as large as CC + CR, so that equal switches move X and Y alike |", plate(&p.c_hold)).unwrap();
        writeln!(out, "| C6 (G6 to VDD) | {} | S6's charge moves M6's current by at most {} % |", plate(&p.c_stage2), 100.0 * spec.design.stage2_hold_step_max).unwrap();
        writeln!(out, "| SX, SY | {}, {} | SX wider by the width whose charge, {:.2} fC/um at tt, leaves {} mV on the column side |", dev(&p.switch_x), dev(&p.switch_y), self.q_w_c_um * 1e15, spec.design.offset_target_mv).unwrap();
        writeln!(out, "| MT | {} | {} uA at gm/ID {} |", dev(&p.tail), spec.design.tail_ua, spec.design.tail_gm_id).unwrap();
        writeln!(out, "| M1, M2 | {} | gm/ID {} at half the tail |", dev(&p.input), spec.design.input_gm_id).unwrap();
        writeln!(out, "| SD (X to D2, gate VSS) | {} | SY's size: it drains X towards D2 as SY's leakage drains Y |", dev(&p.leak_match)).unwrap();
        writeln!(out, "| M3, M4 | {} | narrowest: D1 and D2 see their widths |", dev(&p.load)).unwrap();
        writeln!(out, "| M5 | {} | {} x M3's W/L: the second stage carries {} x half the tail at D2's AZ level |", dev(&p.stage2_n), spec.design.stage2_ratio, spec.design.stage2_ratio).unwrap();
        writeln!(out, "| M6, S6 | {}, {} | narrowest; AZ sets M6's gate |", dev(&p.stage2_p), dev(&p.switch_stage2)).unwrap();
        writeln!(out, "| inverter, NOR | {}, {} | the kit's shortest |", dev(&p.logic_n), dev(&p.logic_p)).unwrap();
        writeln!(out).unwrap();
        writeln!(out, "| corner | X at AZ (V) | ramp at X (mV/us) | A1 | A2 | tau1 (ns) | tau2 (ns) | offset time (ns) | lag (ns) | delay (ns) | spread (ns) | offset (mV) | offset sigma (mV) | kickback (uV) | idd (uA) |").unwrap();
        writeln!(out, "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|").unwrap();
        for c in &self.corners {
            writeln!(out, "| {} | {:.3} | {:.1} | {:.0} | {:.0} | {:.1} | {:.1} | {:.1} | {:.1} | {:.1} | {:.2} | {:.2} | {:.3} | {:.3} | {:.2} |",
                c.corner, c.vx_v, c.slope_x_v_per_us * 1e3, c.a1, c.a2, c.tau1_ns, c.tau2_ns, c.t_offset_ns, c.t_lag_ns, c.delay_ns, c.spread_ns, c.offset_mv, c.offset_sigma_mv, c.kickback_uv, c.idd_ua).unwrap();
        }
        out
    }
}
