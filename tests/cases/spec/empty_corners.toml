# Test input for tests/spec.rs: good.toml with an empty corner list.

kit = "ihp-sg13g2"
vdd_v = 3.3
cload_pf = 5.5
tedge_us = 20.5
ibias_tolerance_pct = 12.5

corner = []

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
