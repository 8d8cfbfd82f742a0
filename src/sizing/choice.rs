/// One pick from the discrete sets of the OTA search (sizing::ota, L_INPUT_UM to GM_ID_MIRROR).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Choice {
    pub l_input_um: f64,
    pub gm_id_input: f64,
    pub l_load_um: f64,
    pub gm_id_load: f64,
    pub l_sink_um: f64,
    pub gm_id_sink: f64,
    pub l_mirror_um: f64,
    pub gm_id_mirror: f64,
}
