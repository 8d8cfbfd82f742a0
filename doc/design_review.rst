Review table
============

Every finding of every review of the ramp generator, with its severity, the fix or the reason for
none, and the test or run that covers it. The reviews are "Design review of the ramp generator plan"
(R1 to R7), its second review of the plan (P1), its review of the built schematic and of the offset
trim (C1 to C3, T1 to T4), and the review of main at 6eb083d (M1 to M9, in the issue "Repair after
the review of the OTA and the ramp generator's schematic"). S1 was found by the seir bench, S2 by the trim test. L2 to L9 are the review of rules/measure.py at 89f6acb, and L1 was found while it was written. Severity is high where a row of the
specification would be missed, medium where a check could pass a fault, and low otherwise. Tests
are cargo tests; "signoff" is ``signoff run signoff/rampgen.toml``. Figures marked "schematic" are
from its run at ead33d6; those marked "extracted" are from the run on the laid-out block that
docs/rampgen.md names (verdict PASS).

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 27 34

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run, and state
   * - R1
     - swing sized on C alone: 1.815 V at cap wcs
     - high
     - sized on Cn = C + CIN at cap wcs, I1 = I2 = 0.4 uA
     - ``ramp_predicted_against_ngspice`` (within 5 %); signoff swing 2.390 V schematic, 2.343 V extracted; covered
   * - R2
     - offset sized on (I1 + I2) tedge / C: 0.67 to 0.73 % FS
     - high
     - FS = 0.9 g (I1 + I2) tedge / Cn
     - ``ramp_predicted_against_ngspice`` (offset within 5 %); signoff offset 0.574 % FS worst and offset_mc 0.545 % FS worst, extracted; covered
   * - R3
     - VRAMP clips when it resets mid-supply; its ranges printed, never held
     - high
     - reset at the start of a falling Vd edge; rows vramp_headroom, vramp_floor, ota_input_cm (M3)
     - signoff range rows extracted (vramp_headroom 0.389 V, vramp_floor 0.302 V, ota_input_cm 0.375 V least); ``the_committed_design_keeps_every_margin``; covered
   * - R4
     - the opened-cap_cmim fault aimed at swing, which it cannot fail
     - medium
     - aim at ramp_deviation (both views) and at lvs (layout alone)
     - signoff faults cmim_open (spec:ramp_deviation) and cmim_open_layout (lvs) caught; a half-open plate, cmim_half_open, is caught by slope_mismatch (1.70 % on the schematic at tt); covered
   * - R5
     - a shortened PMOS driver escapes a high-gain OTA
     - medium
     - the fault shortens the output NMOS sink to 0.45 um; the sizing report prints both gains
     - signoff fault ota_output_short caught at 59.76 dB (docs/ota.md quotes it); ``sink_at_minimum_length_loses_the_gain_row``; covered
   * - R6
     - rppd end resistance left out: 0.608 % FS at the wcs corners
     - high
     - R = Rsh l/(w + dW) + 2 Rc/w
     - ``rppd_segment_by_hand``; offset within 5 % in ``ramp_predicted_against_ngspice``; covered on the schematic
   * - R7
     - the finite-gain term quoted a factor of 2 high
     - low
     - print the specification's expression and the stage's own
     - ``stage_term_hand_check``, ``spec_expression_hand_check``, ``deck_finite_gain_terms_follow_its_gain``; covered
   * - P1
     - IBIAS +-10 %: swing 1.96 V at -10 %, top of VRAMP 3.03 V at +10 % (plan budget)
     - high
     - tolerance as a specification figure; ramp rows at ibias_scale 0.9 and 1.1; g = 0.7, Vtap 0.42 V
     - signoff ota_gain_ibias_lo/hi (72.69 dB worst), swing_ibias_lo 2.109 V, ramp_deviation_ibias_lo/hi 0.121 % FS worst, extracted; covered
   * - C1
     - res_wcs with cap wcs at ss_wcs_lo puts the offset at 0.617 % FS
     - high
     - offset trim: five fine taps at 0.8 to 1.2 of the nominal offset, chosen per corner; the resistor crossings as corners of signoff/rampgen.toml
     - signoff offset at the ten corners, the crossings included; ``the_offset_of_every_code_against_its_prediction_at_tt``; crossing study docs/crossings.md; fixed
   * - C2
     - OTA input range sized on Vtap + g S/2, not g/(1 + g) S/2 (0.58 V at tt, not 1.05 V)
     - low
     - equation corrected in sizing, with VOM's own load C + CIN/(1 + g); comment of specs/rampgen.toml
     - ``ota_input_cm_by_hand``; ``ramp_predicted_against_ngspice`` (excursion within 10 %, refuses 1 + g); signoff ota_input_cm/schematic; covered
   * - C3
     - two random faults escape: a shorted lower string segment; the PMOS half of VOM's reset open
     - low
     - the reset is one device on each node; the segment short is kept, since it moves Vtap by one segment (8.4 mV) and leaves the offset alone
     - ``draw_cases_at_tt``, ``each_reset_of_the_integrating_nodes_is_one_device``; segment short listed (azuslope:draw:string_segment_short)
   * - T1
     - the trim's second transient breaks CI's budget
     - medium
     - the deck starts at the code its probes predict, runs again only when the measured code differs, ends at 5.05 tedge; the IBIAS rows run once (search = 0)
     - ``a_wrong_start_is_searched_back_at_tt``, ``the_deck_chooses_as_the_sizing_does``; CI wall time in the closing note; fixed
   * - T2
     - the self-test cannot read the offset from codes
     - medium
     - the offset from the mean time shift over 0.9 tedge, at least 64 pairs per code, in the block's description for the sequencer
     - docs/chargepump.md, Trim; the sequencer is the column strip's issue
   * - T3
     - the top of VRAMP 0.165 V below VDD at fs_bcs_lo, IBIAS +10 %; res_wcs with cap bcs raises it further
     - high
     - g = 0.667, Vtap 0.46 V; the crossing res wcs with cap bcs at fs_bcs_lo is a corner (fs_bcs_lo_rwcs)
     - signoff vramp_headroom at fs_bcs_lo_rwcs; ``the_committed_design_keeps_every_margin``; fixed
   * - T4
     - a modest rppd_ratio fault is trimmed back inside
     - medium
     - r = 2 on every fine segment; the code clamped to 0 to 4; codes 5 to 7 decode to 4
     - signoff fault rppd_ratio (spec:offset); ``trim_code_either_side_of_each_step_boundary``, ``every_trim_code_reaches_one_tap_and_the_unused_codes_the_last``; fixed
   * - M1
     - the area minimiser's floorplan never judged (PM margin 0.01 deg)
     - medium
     - the final design judged at every corner, failing on a negative margin; every margin printed
     - ``judge_design_refuses_a_pm_limit_just_past_the_committed_design``, ``report_prints_every_margin_at_every_corner``; fixed
   * - M2
     - a NaN figure passes the search
     - medium
     - any non-finite predicted figure makes a design infeasible, naming its corner
     - ``least_margin_refuses_a_nan_at_the_first_and_the_last_corner``, ``a_nan_at_the_first_or_the_last_corner_is_no_plate_and_no_gain``; fixed
   * - M3
     - see R3; the headroom row misses at once (2.805 V at fs_bcs_lo, IBIAS +10 %)
     - high
     - g 0.8 to 0.7, Vtap 0.28 to 0.42 V; sizing judges the ranges at both IBIAS ends
     - ``vramp_headroom_and_floor_either_side_of_their_limits``, ``ota_cm_either_side_of_both_limits``, ``judge_names_key_and_corner_of_a_miss``; signoff range rows met extracted; covered
   * - M4
     - see C2
     - low
     - see C2
     - see C2
   * - M5
     - docs not true of the code (fault figure, charge pump state, two IBIAS keys, table range)
     - low
     - ``azuslope report`` quotes the fault from report.json; docs corrected
     - ``a_fault_missing_uncaught_or_caught_elsewhere_fails``; docs/ota.md from ``make report``; fixed
   * - M6
     - two review tables
     - low
     - this table alone
     - this file; fixed
   * - M7
     - CI can run a stale binary under CARGO_TARGET_DIR
     - medium
     - the Makefile builds into target/ always, and .ci/run unsets CARGO_TARGET_DIR
     - run: ``CARGO_TARGET_DIR=/tmp/otherdir make bin`` rebuilt target/release/azuslope and left /tmp/otherdir empty; fixed
   * - M8
     - see C3
     - low
     - see C3
     - see C3
   * - M9
     - sizing/ota.rs a quarter of the crate; two import circles
     - low
     - sizing/ota split into equations, constraints and search; Choice and the grid in leaf modules; one parameter struct per block
     - ``cargo build``; fixed
   * - S1
     - SEIR on the extracted ramps: 5.1 to 11.3 LSB against 0.7 (stretch row seir_inl_error); the offset between the SEL states changes by 0.36 LSB along the window and 2.2 LSB at its start, where SEIR needs 0.03; 10 to 28 LSB once the trim tree loaded the tap
     - medium
     - SEIR takes the ramps from 15 % of each edge, after the tap has settled: 2.0 to 5.9 LSB; the remaining slope difference of about 6e-6 is not traced; the bench settles eleven periods for the reset levels' memory
     - signoff seir bench (seir_inl_error printed, seir_second_estimate and seir_levels held); ``seir_on_the_schematic_ramps_against_a_histogram_test_at_tt``; open (azuslope:seir:extracted)
   * - S2
     - the trim's step from code 3 to 4 was 12.5 % of the nominal offset: code 4 reached its tap through one switch and the others through three, and the ramp's displacement current through CF drops across them
     - medium
     - three switches on every path (codes 4 to 7 through their own branch to F12)
     - ``the_offset_of_every_code_against_its_prediction_at_tt`` (each step 10 % within 2 %); fixed
   * - L1
     - rules/measure.py: KLayout's two-layer separation check of the metal against its wide part, with shielding, gave no pair for two wide lines side by side (rampgen's Metal5 plates, 2 um apart)
     - medium
     - one layer's space check on the metal; a gap counts where one side is the wide line's own metal
     - ``spacing_grid_five_nm_either_side`` (the both_wide case of every class); fixed
   * - L2
     - the run was taken edge by edge, so a 5 nm jog or bump in either line cut a 1.6 um run at 0.21 um into parts under 1 um and M1.e passed
     - medium
     - gaps that meet along the run and overlap across it are joined; the figure is the least space over which some run exceeds the rule's length; bumps and stubs within half the width belong to the line
     - ``worked_and_special_cases`` (m1_e_jog, m1_e_jog_neighbour, m1_e_bump, 0.210 um); fixed
   * - L3
     - a cell placed but not defined in the stream was read as empty, so its N+ and metal passed
     - medium
     - such a file is not measured (exit 2)
     - ``worked_and_special_cases`` (ghost); fixed
   * - L4
     - a Cont that only touches the tie's outline, from the N+ side, made it a tie
     - medium
     - only a Cont that overlaps the tie counts
     - ``worked_and_special_cases`` (lu_contact_touching); fixed
   * - L5
     - at a grid under 1 nm, figures were rounded to 1 nm, so 219.5 nm passed M1.e
     - low
     - figures are compared unrounded and printed to the layout's grid
     - ``worked_and_special_cases`` (m1_e_half_nm); fixed
   * - L6
     - a crash, such as an --out folder that does not exist, exited 1 as if a rule broke, and a non-Manhattan metal line was measured instead of refused
     - low
     - any crash and any non-Manhattan shape exit 2
     - ``a_failure_to_write_the_report_is_no_rule_break``, ``worked_and_special_cases`` (m1_diagonal); fixed
   * - L7
     - the verdict did not name the file of a cell, a cell name with a dot was refused by the datasheet, and a stray top cell dropped every figure of its file
     - low
     - the verdict names each file, the datasheet finds the rule from the end of the key, and each cell is measured on its own
     - ``a_break_and_a_pass_together_fail``, ``a_cell_name_with_a_dot``, ``a_stray_top_cell_fails_and_the_good_one_is_still_measured``; fixed
   * - L8
     - a wide line with a 0.1 um neck on its far side: the part beside the neighbour is wide over 0.75 um only, so no run counts
     - low
     - none: the rule is read as a run beside the wide part
     - no test; open, as read
   * - L9
     - the space check does not cut an edge where a third shape shields only part of it, so a run can be counted through that shape
     - low
     - none: this can only add gaps, which gives a smaller figure or a false break, never a false pass
     - no test; open
