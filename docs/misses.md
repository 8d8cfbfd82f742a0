# Known misses: predicted against simulated

Predictions that miss their band stay in the tests as ignored cases (`#[ignore = "known miss: ..."]`
in tests/predicted.rs); each has a line here with its figures. Figures from
`cargo test --release --test predicted -- --include-ignored --nocapture` on the design that
`azuslope build specs/rampgen.toml` sizes at the commit of this file, on the schematic, ngspice-45.

| test | figure | band | tt | ss_wcs_lo | ff_bcs_hi | sf_wcs_hi | fs_bcs_lo | cause |
|---|---|---|---|---|---|---|---|---|
| icmr_max_against_ngspice | icmr_max_v, V, predicted / simulated | 0.15 V | 2.011 / 2.972 | 1.601 / 2.579 | 2.420 / 3.366 | 2.381 / 3.328 | 1.641 / 2.617 | The prediction is where the tail leaves saturation. The 6 dB gain measure of ota_icmr does not see that edge: the first stage's gain in weak inversion does not depend on the tail current, so the gain holds until the tail current has nearly stopped (at tt the tail's \|Vds\| is 52 mV at vcm = 2.5 V with the gain still 1.4 dB above its middle value). |
| slew_band_with_the_prediction_catches_a_factor_of_2 | slew_v_per_us, V/us, predicted / simulated | factor 1.5 | 4.85 / 6.48 | 4.79 / 6.54 | 4.92 / 6.41 | 4.81 / 6.57 | 4.90 / 6.39 | The prediction is the rising edge's slewing plateau, I7/(Cout + Cc) (about 4.85 V/us is also the plateau of the simulated tt edge). ota_slew prints the largest dV/dt, which comes at the end of the edge, when X1 returns and pushes OUT through Cc. The predicted slew is within its band at every corner, but at about 0.74 of the simulated slew, half the simulated slew is also within 1.5 of it at tt, ss_wcs_lo and sf_wcs_hi. |
