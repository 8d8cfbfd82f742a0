# Known misses: predicted against simulated

Predictions that miss their band stay in the tests as ignored cases (`#[ignore = "known miss: ..."]`
in tests/predicted.rs); each has a line here with its figures. Figures from
`cargo test --release --test predicted -- --include-ignored --nocapture` on the design that
`azuslope build specs/rampgen.toml` sizes at the commit of this file, on the schematic, ngspice-45.

| test | figure | band | tt | ss_wcs_lo | ff_bcs_hi | sf_wcs_hi | fs_bcs_lo | cause |
|---|---|---|---|---|---|---|---|---|
| icmr_max_against_ngspice | icmr_max_v, V, predicted / simulated | 0.15 V | 2.011 / 2.972 | 1.601 / 2.579 | 2.420 / 3.366 | 2.381 / 3.328 | 1.641 / 2.617 | The prediction is where the tail leaves saturation. The 6 dB gain measure of ota_icmr does not see that edge: the first stage's gain in weak inversion does not depend on the tail current, so the gain holds until the tail current has nearly stopped (at tt the tail's \|Vds\| is 52 mV at vcm = 2.5 V with the gain still 1.4 dB above its middle value). |
| slew_band_with_the_prediction_catches_a_factor_of_2 | slew_v_per_us, V/us, predicted / simulated | factor 1.5 | 4.85 / 6.48 | 4.79 / 6.54 | 4.92 / 6.41 | 4.81 / 6.57 | 4.90 / 6.39 | The prediction is the rising edge's slewing plateau, I7/(Cout + Cc) (about 4.85 V/us is also the plateau of the simulated tt edge). ota_slew prints the largest dV/dt, which comes at the end of the edge, when X1 returns and pushes OUT through Cc. The predicted slew is within its band at every corner, but at about 0.74 of the simulated slew, half the simulated slew is also within 1.5 of it at tt, ss_wcs_lo and sf_wcs_hi. |

## Output range at ota.output_gain_db_min (in band, not a miss)

swing_against_ngspice passes, but the prediction it checks is a bound. The gm/ID tables end at
|Vds| = 0.3 V, and the predicted open-loop gain at that |Vds| of the sink (low end) and of the driver
(high end) is still at least 46 dB at every corner, so sizing::swing puts each end at the tables' edge
(marked `edge` in the test's output). The simulated 46 dB ends (ota_swing) lie about 0.1 V further
out, inside the 0.15 V band. Figures from the same command as the table above.

| corner | out_min_v, V, predicted / simulated | out_max_v, V, predicted / simulated | out_min <= 0.25 V, predicted / simulated | out_max >= vdd - 0.2 V, predicted / simulated |
|---|---|---|---|---|
| tt | 0.300 edge / 0.200 | 3.000 edge / 3.088 | no / yes | no / no (3.10 V) |
| ss_wcs_lo | 0.300 edge / 0.202 | 2.670 edge / 2.757 | no / yes | no / no (2.77 V) |
| ff_bcs_hi | 0.300 edge / 0.197 | 3.330 edge / 3.419 | no / yes | no / no (3.43 V) |
| sf_wcs_hi | 0.300 edge / 0.202 | 3.330 edge / 3.417 | no / yes | no / no (3.43 V) |
| fs_bcs_lo | 0.300 edge / 0.197 | 2.670 edge / 2.758 | no / yes | no / no (2.77 V) |

The prediction cannot show out_min_v <= output_min_v or out_max_v >= vdd - output_headroom_v while the
tables stop 0.3 V from each rail.
