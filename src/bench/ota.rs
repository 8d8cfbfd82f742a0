use crate::blocks::ota::{self as block, OtaParams};
use crate::ngspice::{self, Figures, NgspiceError};
use crate::sizing::ota::SINK_L_MIN_UM;
use crate::spec::{Corner, Spec};
use std::path::Path;

/// The simulated figures of one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct SimulatedFigures {
    pub corner: String,
    /// ota_ac
    pub gain_db: f64,
    pub ugf_hz: f64,
    pub pm_deg: f64,
    pub finite_gain_ppm: f64,
    pub stage_gain_term_ppm: f64,
    pub gain_ibias_lo_db: f64,
    pub gain_ibias_hi_db: f64,
    /// ota_icmr: gain within 6 dB of its value at the middle of the input range
    pub icmr_min_v: f64,
    pub icmr_max_v: f64,
    /// ota_swing: the lowest and highest OUT where the open-loop gain is at least ota.output_gain_db_min
    pub out_min_v: f64,
    pub out_max_v: f64,
    /// ota_slew: the largest dV/dt on each edge, and the smaller of the two
    pub slew_rise_v_per_us: f64,
    pub slew_fall_v_per_us: f64,
    pub slew_v_per_us: f64,
    /// ota_ac with the output sink at 0.45 um (the planted fault ota_output_short)
    pub sink_min_gain_db: f64,
}

/// One bench deck at one corner, with the corner's header and the OTA's cell after the title.
pub fn run(deck: &str, params: &OtaParams, spec: &Spec, corner: &Corner, folder: &Path) -> Result<Figures, NgspiceError> {
    let text = ngspice::after_title(deck, &format!("{}{}", ngspice::header(corner, spec)?, block::circuit(params).spice()));
    ngspice::run(folder, &text)
}

/// Runs every OTA bench of `params` at `corner`, in sub-folders of `folder`, one after another.
pub fn simulate(params: &OtaParams, spec: &Spec, corner: &Corner, folder: &Path) -> Result<SimulatedFigures, NgspiceError> {
    let ac = run(&super::ota_ac::deck(spec), params, spec, corner, &folder.join("ota_ac"))?;
    let icmr = run(&super::ota_range::icmr_deck(spec), params, spec, corner, &folder.join("ota_icmr"))?;
    let swing = run(&super::ota_range::swing_deck(spec), params, spec, corner, &folder.join("ota_swing"))?;
    let slew = run(&super::ota_slew::deck(spec), params, spec, corner, &folder.join("ota_slew"))?;
    let mut fault = params.clone();
    fault.sink.l_um = SINK_L_MIN_UM;
    let sink_min = run(&super::ota_ac::deck(spec), &fault, spec, corner, &folder.join("ota_ac_sink_min"))?;
    Ok(SimulatedFigures {
        corner: corner.name.clone(),
        gain_db: ac.get("gain_db")?,
        ugf_hz: ac.get("ugf_hz")?,
        pm_deg: ac.get("pm_deg")?,
        finite_gain_ppm: ac.get("finite_gain_ppm")?,
        stage_gain_term_ppm: ac.get("stage_gain_term_ppm")?,
        gain_ibias_lo_db: ac.get("gain_ibias_lo_db")?,
        gain_ibias_hi_db: ac.get("gain_ibias_hi_db")?,
        icmr_min_v: icmr.get("icmr_min_v")?,
        icmr_max_v: icmr.get("icmr_max_v")?,
        out_min_v: swing.get("out_min_v")?,
        out_max_v: swing.get("out_max_v")?,
        slew_rise_v_per_us: slew.get("slew_rise_v_per_us")?,
        slew_fall_v_per_us: slew.get("slew_fall_v_per_us")?,
        slew_v_per_us: slew.get("slew_v_per_us")?,
        sink_min_gain_db: sink_min.get("gain_db")?,
    })
}
