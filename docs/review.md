# Review table

One row per finding of "Design review of the ramp generator plan" (R1 to R7), with the test or run
of this project that covers it and its state. The finding is told in short; the review's table gives
the failing case and the fix in the plan ("azuslope: architecture", Sections 3 and 7).

States: **in progress**: the covering test or run is being written; **open**: nothing covers the
finding yet, and the rows it touches stay on signoff/pending; **covered**: the named test or run
exists and passes.

| id | finding | test or run that covers it | state |
|---|---|---|---|
| R1 | The swing must be sized on the whole node capacitance Cn = C + CIN + Cpar at cap wcs, not on C alone. | not yet: issue of the charge pump | open (rampgen:spec:swing on signoff/pending) |
| R2 | Full scale is the window's excursion of VRAMP, 0.9 g (I1 + I2) tedge / Cn; the offset string is sized on that. | not yet: issue of the charge pump | open (rampgen:spec:offset, rampgen:spec:offset_mc) |
| R3 | VRAMP starts at Vtap after reset, at the start of a falling Vd edge, and rises to Vtap + g S; both ends and the OTA's input common mode must stay in range at every corner. | OTA part: the ota_ac bench biases the OTA at the middle of its input common-mode range, (ota.input_cm_min_v + ota.input_cm_max_v) / 2 from specs/rampgen.toml (`.param vcm` in benches/ota_ac.sp, written by `azuslope build specs/rampgen.toml`). The rest (reset edge, Vtap, top of VRAMP, the ramp bench's vramp_min_v, vramp_max_v, ota_cm_v): not yet: issue of the charge pump | OTA part in the bench; rest open (rampgen:spec:ramp_deviation, rampgen:spec:swing) |
| R4 | The opened-cap_cmim fault must aim at ramp_deviation (both views), with a second, layout-only entry aimed at lvs; swing cannot catch it. | not yet: issue of the whole laid-out block | open (azuslope:fault:cmim_open) |
| R5 | The shortened-output-device fault must shorten the OTA's output NMOS sink, which carries the gain; the design is not weakened to catch it. | `azuslope build specs/rampgen.toml` prints, per corner, the predicted gain of the design and of the design with its output sink at 0.45 um (column sink_0.45_db of the sizing report); tests/predicted.rs, test `sink_at_minimum_length_loses_the_gain_row`: the ota_ac bench in ngspice with the sink at 0.45 um at every corner, predicted against simulated within 6 dB, and the least simulated gain below the ota_gain row; signoff's fault ota_output_short (tests/faults/ota_output_short.patch, fails = spec:ota_gain) in `signoff run signoff/rampgen.toml`: caught, 59.9 to 60.5 dB on the extracted netlist against 73.5 to 74.1 dB for the design (run of commit d8c1e9f) | covered |
| R6 | Each rppd segment of the offset string carries its end resistance: R = Rsh l / (w + dW) + 2 Rc / w. | not yet: issue of the charge pump | open (rampgen:spec:offset, rampgen:spec:offset_mc) |
| R7 | The built stage's finite-gain term is (1 + g) / (A + 1 + g) x Delta, half the paper's expression; both are printed. | the sizing module's unit tests `stage_term_hand_check` (2/(A + 2) x Delta against the hand value 5.0 ppm FS at A = 66 dB, g = 1, Delta = 0.5% FS) and `spec_expression_hand_check` (4/(A + 2) x 0.5% is 10.0 ppm at 66.0 dB; 66.01 and 66.02 dB on either side of the stretch row's limit); tests/predicted.rs, test `deck_finite_gain_terms_follow_its_gain`: finite_gain_ppm and stage_gain_term_ppm printed by the ota_ac bench in ngspice equal the two expressions at the simulated gain, at every corner | covered |

The charge pump, the offset string and the switched-capacitor stage are one later issue; the whole
laid-out block is the one after it ("azuslope: architecture", Section 8). A second review of the plan
added a case on IBIAS's tolerance: see "Design review notes", section "Second review of the plan",
and "Charge pump", section "IBIAS: interface figure".
