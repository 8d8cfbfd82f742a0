# Known misses: predicted against simulated

Predictions that miss their band stay in the tests as ignored cases (`#[ignore = "known miss: ..."]`
in tests/predicted.rs); each has a line here with its figures. Figures from
`cargo test --release --test predicted -- --include-ignored --nocapture` on the design that
`azuslope build specs/rampgen.toml` sizes at the commit of this file, on the schematic, ngspice-45.

| test | figure | band | tt | ss_wcs_lo | ff_bcs_hi | sf_wcs_hi | fs_bcs_lo | cause |
|---|---|---|---|---|---|---|---|---|
| icmr_max_against_ngspice | icmr_max_v, V, predicted / simulated | 0.15 V | 2.197 / 2.976 | 1.794 / 2.582 | 2.599 / 3.370 | 2.563 / 3.332 | 1.831 / 2.621 | The prediction is where the tail leaves saturation. The 6 dB gain measure of ota_icmr does not see that edge: the first stage's gain in weak inversion does not depend on the tail current, so the gain holds until the tail current has nearly stopped (at tt the tail's \|Vds\| is 52 mV at vcm = 2.5 V with the gain still 1.4 dB above its middle value). |
| slew_band_with_the_prediction_catches_a_factor_of_2 | slew_v_per_us, V/us, predicted / simulated (the band must not hold half the simulated) | x1.5 | 4.52 / 6.06 | 4.43 / 5.94 | held | 4.45 / 6.01 | held | The OTA of a1cce0a on (first stage at 0.75 um, sink 51.87 x 4 um) slews faster than the prediction by about a third at the slow and typical corners, so half the simulated slew lies just inside the band there (the resistor crossings ss_wcs_lo_rwcs and sf_wcs_hi_rwcs alike); the prediction itself stays inside its band at every corner (slew_against_ngspice). `cargo test --release --locked --test predicted -- --nocapture` at ec305d0. |


## The comparator's predictions

Two predictions of the comparator's sizing miss their band (a factor of 1.6 either way) and stay
in tests/cmp_predicted.rs as ignored cases. Figures from `cargo test --release --test cmp_predicted
-- --include-ignored --nocapture` at ae6be65, on the schematic, ngspice-45; predicted / simulated.

| test | figure | tt | ss_wcs_lo | ff_bcs_hi | sf_wcs_hi | fs_bcs_lo | cause |
|---|---|---|---|---|---|---|---|
| spread_predicted_against_cmp_tran | delay_spread_ns | 0.67 / 0.68 | 1.44 / 0.55 | 0.26 / 0.88 | 0.66 / 0.67 | 0.67 / 0.72 | The prediction is the no-signal run's residue of the two stages' lags, tau x exp(-t/tau), which is steep in the lags that the tables give for narrow fingers (0.5 um, below the 2 um down to which the tables hold). |
| kickback_predicted_against_cmp_tran | kickback_uv | 1.21 / 0.017 | 1.10 / 0.016 | 1.32 / 0.018 | 1.34 / 0.018 | 1.08 / 0.016 | The prediction carries N2's whole edge through M5's and SD's overlaps onto X. The bench reads under 0.02 uV on the schematic, some 70 times less. Why the edge does not get through was not traced. The extracted cell reads 0.48 to 0.55 uV (signoff run at de1fef8). |

## Other misses

These are open, but signoff/pending may hold only the specification's own rows and those of signoff
itself, so they are listed here.

- The sizing's predicted offset tilt (the gain's change with VRAMP's level at a fixed input common
  mode) reads about half of the bench's OTA term or less, outside the factor of 2 it is held to at
  most corners; the input common mode's path is not modelled (docs/seir.md, Offset constancy; review
  row O5).
- The crossing study outside CI puts the reset's memory at 2.48 ppm at x_tt_hot and 2.36 ppm at
  x_ff_hot_lo (125 C; 7.1 and 6.6 ppm at IBIAS -10 %) against the project row reset_memory's 1 ppm;
  every other row holds at all 36 crossings (`signoff sim` of signoff/crossings.toml at ec305d0,
  docs/crossings.md; review row O6). The specification's corners are all at 27 C, where the largest
  is 0.26 ppm.
- The comparator's crossing study outside CI (`signoff sim` of signoff/crossings-comparator.toml
  at 8878b99, docs/crossings-comparator.md):
  - delay misses its 200 ns at 125 C: 209.0 ns at x_tt_hot and 202.7 ns at x_ss_hot_lo;
  - current comes within 0.003 uA of its 3 uA at x_ff_cold_hi (-40 C, 3.63 V);
  - delay_spread misses at all 26 crossings (18.5 to 33.7 ns), as at the specification's corners,
    where it stays open in signoff/pending.

  The specification's corners are all at 27 C, where delay reaches 194.6 ns and current 2.922 uA.
## No longer misses

- slew_band_with_the_prediction_catches_a_factor_of_2 was no longer a miss with the area-minimised OTA
  of the first reset design (mirrors at gm/ID 10, a 30 uA driver into Cout + Cc); with the OTA sized for
  the offset's tilt it misses again (table above).
- swing_against_ngspice: the gm/ID tables now reach |Vds| = 0.1 V, so both output-range ends are
  crossings of the 46 dB threshold rather than the tables' edge; predicted and simulated ends agree
  within 10 mV at every corner (same command).

## Random fault draws that no row fails

Faults drawn at random on the schematic are run at tt, and a drawn fault that breaks no row stays
in tests/draw_cases.rs as a case that asserts what the fault does move. Each case is one line edit
of the rampgen netlist that `azuslope build` writes. An open drain is moved onto a node of its own,
and a gate held low is tied directly to VSS. Every case runs through the ramp bench at tt beside the
unfaulted design at nominal IBIAS (trimmed). The cases of seed 20261224, xr58_long,
p0_cascode_narrow and vl_source_narrow also run at 90 % and 110 % of it (predicted code), so that
the project's rows at the ends of IBIAS are judged as signoff judges them. The others run at
nominal IBIAS alone, since xr12_long and xmidirp_long move VRAMP by 0.6 mV at most, xr45_long is
xr58_long's fault thirteen segments higher and segment_short is xr67_short's. No case breaks a ramp
row, reset_memory included. offset_mc is judged on the nominal sample alone, and the seir and
ota_ac rows are not run by these cases. The figures below are from `cargo test --release --locked
--test draw_cases -- --nocapture` at 08a1e2d, on the schematic, ngspice-45, nominal IBIAS unless a
column says otherwise. That commit has the reset levels VH and VL as 24 uA diodes. In the design
run, the offset is 0.5042 % FS, slope_mismatch 0.1369 %, idd 116.12 uA, VH 2.5918 V, VL 0.6882 V,
T0 0.4673 V and VRAMP 0.3968 to 2.1706 V, at trim code 2. The reset's time constant is 24.1 ns and
its memory 0.0008 ppm.

| case | seed | fault | what it moves, design to fault | band in the test | row of the purpose that should catch it |
|---|---|---|---|---|---|
| segment_short, xr67_short | 20261223 (XR20), 20261224 (XR67) | one lower segment of the offset string shorted (1 mOhm) | T0 0.4673 to 0.4592 V, VRAMP top 2.1706 to 2.1624 V, one segment (2 uA R_u) lower, offset 0.5042 to 0.5042 % FS | drop within a third of one segment | VRAMP's reset level against its prediction, but only with a tolerance under one segment (8 mV), far inside its spread over corners (the offset that SEIR uses does not move) |
| seln_long | 20261224 | SEL inverter NMOS XMISELN at twice its length | SEL's trip point 1.484 to 1.680 V (DC sweep), no ramp figure moves because SEL is driven rail to rail | trip point up 0.13 to 0.30 V, ramp figures unchanged | none of the purpose, since the trip point stays inside any logic-threshold window that a sequencer would need |
| vcp_diode_open | 20261224 | drain of the VCP diode XMPV open | VCP 2.102 to 0.000 V, PMOS cascodes in triode, slope_mismatch 0.137 to 0.272 % (0.182 to 0.345 % at 90 % IBIAS), deviation 0.073 to 0.094 % FS, idd 116.12 to 115.02 uA | slope_mismatch up 0.09 to 0.2 %, deviation up 0.014 to 0.032 % FS, idd down 0.7 to 1.6 uA | a bias-level row on VCP |
| string_cascode_gate | 20261224 | gate of the string cascode XMPCS held low | string current and T0 up 0.62 % (0.4673 to 0.4702 V), VRAMP floor up 2.9 mV, offset 0.5042 to 0.5074 % FS | T0 up 0.4 to 0.95 %, VRAMP floor up 1.9 to 4.3 mV | the tap's supply sensitivity, which the cascode is there for (not run) |
| s1p_long | 20261224 | PMOS half XMS1P of VOP's PS switch at twice its length | slope_mismatch 0.137 to 0.183 % (0.182 to 0.228 % at 90 %, 0.100 to 0.145 % at 110 %) | slope_mismatch up 0.03 to 0.068 % at each IBIAS | a rise and fall symmetry row tighter than the 1 % limit (SEIR itself uses only falling-Vd edges) |
| otab_vh_short | 20261224 | 1 kOhm from OTAB to VH | VH 2.5918 to 2.5839 V, OTAB 2.498 to 2.580 V, so the short takes 3.4 uA of XMNO's 5 uA from the OTA's diode; idd 116.12 to 88.58 uA, VRAMP floor 0.3968 to 0.3793 V, cm_drift 0.5 to 0.6 mV | idd down 19 to 40 uA, VH down 5.5 to 12 mV, VRAMP floor down 12 to 26 mV, cm_drift within 1 mV | the supply current at nominal IBIAS with a lower limit (it falls 24 %); VH now moves too little for a reset-level row |
| xr12_long | 20261225 | the last fine segment XR12 (F11 to F12) at twice its length | trim code 2 at tt (tap F10), so XR12 lies below the tap; T0 0.46732 to 0.46785 V, VRAMP 0.39681 to 0.39731 V (bottom) and 2.17062 to 2.17115 V (top), offset 0.50415 to 0.50415 % FS | trim code at most 3, rise within a third of Is times the added 259 Ohm (0.52 mV) | none, since only code 4 spans XR12, and there the offset would be 1.265 instead of 1.2 Delta0 (the sizing's rppd sum, not run), inside the offset row |
| xmidirp_long | 20261225 | DIR inverter PMOS XMIDIRP at twice its length | DIR's trip point 1.484 to 1.264 V (DC sweep), the ramp figures move by 0.00002 % and 0.07 mV at most because DIR is driven rail to rail | trip point down 0.13 to 0.40 V, ramp figures unchanged | none of the purpose, as for seln_long |
| xr58_long, xr45_long | 20261225 (both) | one coarse segment of the offset string (XR58, XR45) at twice its length | T0 0.4673 to 0.4752 V, VRAMP 0.3968 to 0.4044 V (bottom) and 2.1706 to 2.1785 V (top), offset 0.5042 to 0.5041 % FS, the two cases alike; XR58 lifts the VRAMP floor by 6.8 mV at 90 % and 8.3 mV at 110 % | rise within a third of Is times the added 3.86 kOhm (7.7 mV at nominal IBIAS), XR58 at each IBIAS | VRAMP's reset level against its prediction, with a tolerance under one segment, as for segment_short |
| p0_cascode_narrow | 20261225 | P0 cascode XMPC0 at half its width | P0 2.9654 to 3.0031 V (XMP0's \|Vds\| 0.335 to 0.297 V), T0 up 0.05 % at each IBIAS, swing 2.6276 to 2.6282 V | P0 up 22 to 70 mV and T0 up 0.03 to 0.09 % at each IBIAS | none of the purpose, since Is moves by 0.05 % against the 10 % tolerance of IBIAS that the rows at its ends cover; a check of XMP0's \|Vds\| against the 0.3 V at which the mirrors are sized would see it |
| vl_source_narrow | 20261225 | VL source XMPL at half its width | XMNL at 12 instead of 24 uA, so VL 0.6882 to 0.6473 V, VOM's reset level 0.6895 to 0.6493 V, idd 116.12 to 104.03 uA, slope_mismatch 0.137 to 0.147 % (0.182 to 0.192 % at 90 %, 0.100 to 0.109 % at 110 %), the reset's time constant 24.1 to 28.3 ns | VL down 27 to 62 mV, idd down 7.5 to 18 uA, slope_mismatch up 0.006 to 0.015 % at each IBIAS | a reset-level row on VL, or the supply current at nominal IBIAS with a lower limit (it falls 10 %) |

Three things in these runs bear on how the figures are read. At 110 % IBIAS the design's offset
is 0.4889 % FS, against 0.5042 at nominal IBIAS and 0.5043 at 90 %. seln_long, xr67_short,
s1p_long and xr58_long lie within 0.0012 % FS of it there (0.4890, 0.4884, 0.4877 and 0.4894),
while vcp_diode_open, string_cascode_gate, p0_cascode_narrow, otab_vh_short and vl_source_narrow
lie 0.015 to 0.022 % FS above it (0.5051, 0.5045, 0.5063, 0.5109 and 0.5038). At 90 % the first four
agree with the design's offset to 0.0001 % FS. We have not found the cause, so the cases
judge offset changes at nominal IBIAS only. The reset ends with VOP 1.2 mV below VH (2.5907
against 2.5918 V) and VOM 1.3 mV above VL (0.6895 against 0.6882 V). The largest reset memory of
any case is 0.18 ppm, which otab_vh_short reaches at 90 % IBIAS (time constant 33.5 ns) and
reset_gates at nominal IBIAS (31.7 ns), against the row's 1 ppm.

### On the string's diode

From a1cce0a the design differs: the string stands on the diode MNF and has 53 segments, Vtap is
0.9 V, g = 0.4, Is 1 uA and the PMOS reference carries 2 uA. The cases that name a string segment
find it by its place from the string's foot (the 2nd, 11th, 24th and 49th from it for XR67, XR58,
XR45 and XR20 of the drawn string, now XR52, XR43, XR30 and XR5), and signoff/pending quotes the
figures of each. `cargo test --release --locked --test draw_cases -- --include-ignored --nocapture`
at ec305d0 (schematic, ngspice-45): in the design run the offset is 0.5032 % FS, slope_mismatch
0.1286 %, idd 115.04 uA, T0 0.9010 V, SFOOT 0.6822 V and VRAMP 0.848 to 1.961 V at trim code 2,
the reset's time constant 22.7 ns and its memory 0.0002 ppm. Three cases miss and are ignored in
the test command, each with its reason:

| test | what misses | figures |
|---|---|---|
| seed_20261225_xr58_long, seed_20261225_xr45_long | the offset must stay within 0.005 % FS of the design's | 0.5032 to 0.4967 and 0.4966 % FS at nominal IBIAS; T0, VRAMP's ends and the OTA's least input common mode still rise by Is times the added rppd within a third. On this design the offset moves by 0.015 % FS between a 10 ns and a 1 ns maximum step (two copies of the test's decks run outside it at 9426366), so a band of 0.005 % FS lies inside the simulator's step noise |
| seed_20261224_otab_vh_short | the case's run at IBIAS -10 % | its own DC sweep of SEL's trip point does not converge at vsel = 0 (ngspice: singular matrix near XR4/F5, trouble at node IBIAS); the transient and its figures finish, and at nominal and +10 % IBIAS the case holds every row |

seed_20261225_xmidirp_long, whose offset band is 0.002 % FS, passed in this run (0.5032 to 0.5021 %
FS); at 9426366 it missed by 0.014 % FS, inside the same step noise.
