# Known misses: predicted against simulated

Predictions that miss their band stay in the tests as ignored cases (`#[ignore = "known miss: ..."]`
in tests/predicted.rs); each has a line here with its figures. Figures from
`cargo test --release --test predicted -- --include-ignored --nocapture` on the design that
`azuslope build specs/rampgen.toml` sizes at the commit of this file, on the schematic, ngspice-45.

| test | figure | band | tt | ss_wcs_lo | ff_bcs_hi | sf_wcs_hi | fs_bcs_lo | cause |
|---|---|---|---|---|---|---|---|---|
| icmr_max_against_ngspice | icmr_max_v, V, predicted / simulated | 0.15 V | 2.197 / 2.976 | 1.794 / 2.582 | 2.599 / 3.370 | 2.563 / 3.332 | 1.831 / 2.621 | The prediction is where the tail leaves saturation. The 6 dB gain measure of ota_icmr does not see that edge: the first stage's gain in weak inversion does not depend on the tail current, so the gain holds until the tail current has nearly stopped (at tt the tail's \|Vds\| is 52 mV at vcm = 2.5 V with the gain still 1.4 dB above its middle value). |

## No longer misses

- slew_band_with_the_prediction_catches_a_factor_of_2: with the area-minimised OTA (mirrors at gm/ID 10,
  a 30 uA driver into Cout + Cc) half the simulated slew falls outside the 1.5 band at every corner;
  the test runs again.
- swing_against_ngspice: the gm/ID tables now reach |Vds| = 0.1 V, so both output-range ends are
  crossings of the 46 dB threshold rather than the tables' edge; predicted and simulated ends agree
  within 10 mV at every corner (same command).
