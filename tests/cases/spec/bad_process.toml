# Test input for tests/spec.rs: good.toml with corner[1] with a capacitor corner as its process.

kit = "ihp-sg13g2"
vdd_v = 3.3
cload_pf = 5.5
tedge_us = 20.5
ibias_tolerance_pct = 12.5

[[corner]]
name = "tt"
process = "tt"
cap = "typ"
vdd_v = 3.31
temp_c = 27.0

[[corner]]
name = "ss_wcs_lo"
process = "typ"
cap = "wcs"
vdd_v = 2.97
temp_c = -40.0

[[corner]]
name = "ff_bcs_hi"
process = "ff"
cap = "bcs"
vdd_v = 3.63
temp_c = 125.0

[[corner]]
name = "sf_wcs_hi"
process = "sf"
cap = "wcs"
vdd_v = 3.62
temp_c = 85.0

[[corner]]
name = "fs_bcs_lo"
process = "fs"
cap = "bcs"
vdd_v = 2.98
temp_c = 0.0

[ota]
gain_db_min = 66.0
gain_margin_db = 6.5
pm_deg_min = 35.0
ibias_ua = 5.0
input_cm_min_v = 0.25
input_cm_max_v = 1.55
cin_pf = 1.0
cf_pf = 1.25
output_min_v = 0.3
output_headroom_v = 0.15
output_gain_db_min = 45.5
range_margin_v = 0.04
slew_v_per_us_min = 4.5
window_min_v = 0.75
window_headroom_v = 0.55
offset_trend_lsb_max = 0.025
sink_short_gain_db_max = 63.5
pm_stage_deg_min = 44.0

[rampgen]
ibias_ua = 5.5
c_int_pf = 5.25
icp_ua = 0.45
is_ua = 2.25
vtap_v = 0.27
offset_pct = 0.55
t_rst_us = 0.6
swing_v_min = 2.0
mirror_l_um = 3.5
mirror_gm_id = 9.5
reset_ua = 16.0
reset_gm_id = 15.0
reset_memory_max = 1e-6
rppd_w_um = 0.55
string_diode_l_um = 1.5
string_diode_gm_id = 9.5
