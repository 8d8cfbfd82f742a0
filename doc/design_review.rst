Review table
============

Every finding of every review of the ramp generator, with its severity, the fix or the reason for
none, and the test or run that covers it. The reviews are "Design review of the ramp generator plan"
(R1 to R7), its second review of the plan (P1), its review of the built schematic and of the offset
trim (C1 to C3, T1 to T4), the review of main at 6eb083d (M1 to M9, in the issue "Repair after the
review of the OTA and the ramp generator's schematic") and the review of main at 233aad6 (E1 to
E18, in the issue "Repair after the review of the extracted ramp generator") and the review of main
at a681afd (G1 to G4, in the issue "Repair after the review of main at a681afd"); K1 to K3 are the
findings of the plan's review on the extracted block's offset constancy, and N3 its finding on the
OTA's gain near the rails; O1 to O6 were found while answering them. S1 was found by the
seir bench, S2 by the trim test. L2 to L9 are the review of rules/measure.py at 89f6acb, and L1 was
found while it was written. Three random fault draws on the schematic at tt were made: seed
20261223 (C3), seed 20261224 (E16, with D1 to D6 for its six escapes) and seed 20261225 (D7 to D11
for its six escapes, XR58 and XR45 both in D9). The figures of D1 to D11 are from ``draw_cases`` at
08a1e2d. N1 and N2 are the plan review's findings on the column converter; Q1 to Q7 were found while
the comparator was built (docs/comparator-design.md), "comparator signoff" being ``signoff run
signoff/comparator.toml`` at de1fef8. B1 is the issue "Repair: the ramp generator's bias has no
start-up". Severity is high where a row of the specification
would be missed, medium where a check could pass a fault, and low otherwise.
Tests are cargo tests; "signoff" is ``signoff run signoff/rampgen.toml``. Figures marked
"schematic" are from its run at ead33d6; those marked "extracted" are from ``signoff run
signoff/rampgen.toml`` in the clean-clone CI at be081c6 (signoff 1.6c, verdict PASS), before the
reset levels were redesigned; K1 to K3 name their own run.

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
     - ``ramp_predicted_against_ngspice`` (within 5 %); signoff swing 2.390 V schematic, 2.339 V extracted; covered
   * - R2
     - offset sized on (I1 + I2) tedge / C: 0.67 to 0.73 % FS
     - high
     - FS = 0.9 g (I1 + I2) tedge / Cn
     - ``ramp_predicted_against_ngspice`` (offset within 5 %); signoff offset 0.469 % FS worst (0.469 to 0.521) and offset_mc 0.471 % FS worst (0.471 to 0.526), extracted; covered
   * - R3
     - VRAMP clips when it resets mid-supply; its ranges printed, never held
     - high
     - reset at the start of a falling Vd edge; rows vramp_headroom, vramp_floor, ota_input_cm (M3)
     - signoff range rows extracted (vramp_headroom 0.402 V, vramp_floor 0.294 V, ota_input_cm 0.366 V least); ``the_committed_design_keeps_every_margin``; covered
   * - R4
     - the opened-cap_cmim fault aimed at swing, which it cannot fail
     - medium
     - aim at ramp_deviation (both views) and at lvs (layout alone)
     - signoff faults cmim_open (spec:ramp_deviation) and cmim_open_layout (lvs) caught; a half-open plate, cmim_half_open, is caught by slope_mismatch (1.86 % on the schematic at tt, E12); covered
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
     - signoff ota_gain_ibias_lo/hi (72.69 dB worst), swing_ibias_lo 2.104 V, ramp_deviation_ibias_lo/hi 0.339 % FS worst, extracted; covered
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
     - none: the rule is read as a run beside the wide part, which E17a now applies to a narrow continuation as well
     - no test; open, as read
   * - L9
     - the space check does not cut an edge where a third shape shields only part of it, so a run can be counted through that shape
     - low
     - none: this can only add gaps, which gives a smaller figure or a false break, never a false pass
     - no test; open
   * - E1
     - this table quoted extracted figures of the run before the trim under a header naming the datasheet's run
     - low
     - every extracted figure above quotes the run that docs/rampgen.md names, or names its own run
     - this file; fixed
   * - E2
     - docs/ota.md generated at ead33d6 (a FAIL verdict, another CC plate); docs/chargepump.md's tables before the trim, a worst offset in no run, "resistors are typical in every run"
     - low
     - docs/ota.md from ``make report`` on the final run; docs/chargepump.md's tables from ``azuslope build`` and ``ramp_predicted`` of the final commit, both sentences removed
     - docs; fixed
   * - E3
     - docs/crossings.md named a folder and a commit only; docs/seir.md's trimmed-block table named no run and said settled periods agree within 0.03 LSB
     - low
     - ``azuslope crossings`` prints signoff's version, each netlist's sha256 and the view, and fails on a corner or point without a value; docs/seir.md names what the history shows of its run and quotes K3 (0.19 LSB between periods 11 and 12)
     - ``the_study_names_version_netlists_and_views_and_gives_each_least_margin``; docs/crossings.md from the study rerun on the extracted block; fixed
   * - E4
     - ``rules::parse`` took LU.b = 20.005 um and M1.e = 0.215 um under a PASS verdict, and the verdict from any line
     - medium
     - a figure past its limit or a negative margin fails whatever the verdict says; the verdict must be the last line
     - ``a_figure_past_its_limit_fails_under_a_pass_verdict`` (19.999/20.001 um, 0.221/0.219 um), ``a_verdict_that_is_not_the_last_line_fails``; fixed
   * - E5
     - ``trim_code`` turned a NaN or negative offset into code 0, and a test asserted it; the decks did the same
     - medium
     - ``trim_code`` returns an error naming figure and value, the sizing passes it on with its corner; the ramp and seir decks stop with an error line on an offset that is not positive
     - ``trim_code_refuses_a_garbled_offset_target_or_code``, ``a_garbled_prediction_fails_the_sizing_with_its_reason``, ``the_deck_refuses_a_garbled_offset``; fixed
   * - E6
     - ``Outcome::meets`` untested; a case listed as a miss that meets its band passed silently
     - medium
     - a miss lists its seeds; a listed seed that meets, or an unlisted miss, fails the case test with its line; NaN never meets
     - ``meets_at_its_bands_and_not_past_them``, ``a_nan_never_meets``, ``a_stale_or_an_unlisted_miss_fails``; fixed
   * - E7
     - ``ramp_predicted`` held VRAMP's ends to a factor of 1.5 (0.22 to 0.49 V at the 0.328 V floor)
     - medium
     - an absolute band of 0.03 V; largest gap 0.025 V (top of VRAMP, fs_bcs_lo_rbcs, schematic)
     - ``ramp_predicted_against_ngspice`` at the ten corners, cases at 29 and 31 mV and NaN; fixed; IBIAS x 0.9, where the floor lies, is not simulated by this test
   * - E8
     - a crashed crossing corner hid; an empty supply-current sentence; NaN in values.csv for the OTA report; a layout error swallowed by the area search
     - medium
     - each fails with its reason, naming the row, corner or point, line or floorplan
     - ``a_missing_corner_or_point_fails_naming_it``, ``supply_section_quotes_every_value_and_fails_without_one``, the NaN cases of ``report::tests``, ``a_floorplan_that_cannot_be_drawn_fails_with_its_reason``; fixed
   * - E9
     - ``azuslope seir`` took offsets of 1e-9 and 150 % FS; a garbled number named its line, not its key
     - medium
     - offsets below one LSB or above 50 % FS are refused with file, key and value; a TOML error names its key
     - ``offset_from_one_lsb_to_half_the_full_scale``, ``a_syntax_error_names_the_key_it_lies_in``, the bad files of tests/cases/seir/bad; fixed
   * - E10
     - layout tests and the datasheet repeated checks of signoff (kit rules, signoff's Worst column)
     - low
     - those assertions and the datasheet's re-derivation dropped; places, counts, pins and outlines kept
     - ``cargo test --lib layout::``, ``bold_follows_signoffs_worst_and_the_margins_are_the_datasheets_own``; fixed
   * - E11
     - the planted fault's what-if (output sink at 0.45 um) was judged inside the OTA search
     - low
     - ``sizing::ota::sink_min_gain_db`` serves the report and the tests only; the chosen design is unchanged (``azuslope build`` output and every view but the GDS dates equal before and after)
     - ``sink_at_minimum_length_loses_the_gain_row``, ``report_prints_every_margin_at_every_corner``; fixed
   * - E12
     - the cmim_half_open comments said the edges' slopes part, and 1.70 % named no run
     - low
     - with I1 = I2 the first-order term (I1 - I2)(1/Cp - 1/Cm) is zero and the row reads the second-order imbalance; 1.86 % at tt on the schematic (``signoff sim signoff/rampgen.toml ramp --corner tt --schematic`` at 2da9064 with the patch applied)
     - signoff fault cmim_half_open; fixed
   * - E13
     - two builds gave GDS files of different sha256
     - medium
     - library and structure dates written as 1970-01-01 00:00:00
     - ``tests/reproducible.rs`` (two builds, every GDS and LEF byte for byte); fixed
   * - E14
     - import circles, a 1028-line datasheet.rs of five jobs, report's own digest and reader, ``let _ =`` silencers, file headers and comments citing the plan, a corner named nokit, sky130A as the unsupported kit
     - low
     - digest in its own module, TrimProbe beside the sizing that fills it, the datasheet split by job (signoff::config, signoff::run, datasheet::table, datasheet::area), silencers removed, headers and plan citations replaced by the reasons, the corner called unlisted, the wrong-kit test on nokit
     - ``cargo build`` with no warnings; views unchanged; fixed
   * - E15
     - each SEIR case held to its band on one noise seed
     - medium
     - every case runs on five fixed seeds; five of the seven meeting cases miss on some seed (the issue counted six) and are listed with their figures; ``azuslope seir --seed``
     - ``every_case_reports_its_errors``; docs/seir.md's five-seed table; listed misses
   * - E16
     - the random fault draw of seed 20261224: six of ten faults escape every row at tt
     - low to medium
     - each a case at tt beside the design (D1 to D6 below), listed as a miss and as an azuslope:draw row
     - ``draw_cases``; open (signoff/pending)
   * - E17a
     - a narrow continuation of a wide line counted into its run (M1.e at 0.21 um, TM2.bR at 3 um); contradicts L8's reading
     - medium
     - the wide part is grown across its edges only, never along them; bumps across it still belong to the line
     - ``worked_and_special_cases`` (m1_e_narrow_continuation, tm2_narrow_continuation and their breaks); fixed
   * - E17b
     - Activ under nSD:block counted as N+ (31 um broke LU.b)
     - medium
     - N+ is Activ outside pSD, nSD:block and NWell
     - lu_nsd_block, lu_nsd_block_under, lu_nsd_block_over; fixed
   * - E17c
     - a metal-only cell, an N+ cell without a tie, an empty cell and an octagonal TopMetal2 pad exited 2
     - medium
     - no layer is required; a non-Manhattan shape stops only the rules that read its layer
     - m2_e_metal_only (exit 1), lu_nplus_only (exit 1), empty (exit 0), gatpoly_diagonal (exit 0), tm2_octagon (TM2.bR refused, LU.b printed); fixed
   * - E17d
     - a tie butted to N+ with its only Cont on the N+ side is no tie here, while the kit's LU.b needs no Cont
     - low
     - none: a tie needs a Cont on its own pSD Activ; fewer ties only lengthen the distance, so this never passes what the kit's LU.b fails; written at the tie code
     - lu_butted_tie, lu_butted_tie_contacted; open, as read
   * - E17e
     - a neighbour at 0.215 um for 0.6 um then 0.25 um for 0.6 um passes M1.e
     - low
     - none: the run at space s is the length over which the lines are no farther apart than s; written at the code
     - m1_e_step, m1_e_step_over; open, as read
   * - E17f
     - the space check reached limit + 10 um: 394 s for 16 x 16 pads, 742 s for 20 x 20 squares
     - medium
     - one space check per layer reaching twice its largest limit, over the metal near its wide lines; 70 x 70 pads beside a bus in 1.7 s, rampgen.gds in 0.6 s; ota.M1.e and rampgen.M5.f now print as no space within reach
     - m1_e_array_pass and m1_e_array_break (20 x 20) as cases; times in the closing note of this change; fixed
   * - E18
     - CI took 2920 s on a loaded 8-core machine (make test 548 s, signoff 2324 s, each seir run 266 to 357 s, one past 11 minutes)
     - medium
     - make test runs beside rules, tables, paper and signoff once the test binaries are built; the summary prints each bench's slowest run; the seir bench solves with KLU, since SPARSE 1.3's pivot order at fs_bcs_lo_rwcs filled the matrix 2.4 times and made that run 580 s (SEIR's error moves by up to 1.4 LSB with the solver, docs/seir.md, Solver); the ramp bench keeps SPARSE, since KLU misread a draw case with a 1 mOhm short
     - clean-clone CI at be081c6 with an empty HOME: 1454 s on this 8-core machine, signoff 1354 s (spec 662 s, faults 690 s), make test 470 s beside it, slowest seir run 108 s; fixed on this machine, not tried under other jobs' load
   * - G1
     - docs/crossings.md's first line named the absolute run folder of the machine that made it
     - low
     - ``azuslope crossings`` names CONFIG and DIR from the project root, or as the placeholders CONFIG and DIR where they lie outside it; the committed line first edited to DIR by hand, the document since regenerated by the crossing study rerun on the redesigned reset levels, whose run folder lies inside the project
     - ``a_folder_given_absolute_is_named_from_the_project_root``, ``a_folder_outside_the_project_is_named_by_a_placeholder``; fixed
   * - G2
     - the random fault draw of seed 20261225 caught 4 of 10 faults; five locked pending rows for the six escapes
     - low to medium
     - each a case at tt beside the design (D7 to D11 below), listed as a miss and as an azuslope:draw row narrowed to its figures
     - ``draw_cases``; open (signoff/pending)
   * - G3
     - docs/seir.md told the history of its tables, with a table whose run was inferred
     - low
     - the document begins with the ramp pair and tables one run (the clean-clone CI at be081c6; since the reset's redesign, the signoff run at 4d93dea that docs/rampgen.md tables); the solver's change is one paragraph
     - read against that run's recorded figures; fixed
   * - G4
     - src/crossings.rs and src/datasheet/mod.rs shared 17 runs of six or more lines (the table writer and the margin cells)
     - low
     - one table writer (datasheet::table::write_table, number_cell) for both documents; the tests share one copy-and-edit helper; ``duplicates`` still finds 17 runs between the two files, all in test bodies alike in shape only
     - both documents byte-identical before and after for the test cases; fixed for the writer
   * - K1
     - the offset between ramp 1 and ramp 2 drifts across the window; an ideal OTA takes the error from 2.45 to 0.54 LSB (schematic, tt)
     - high (stretch row)
     - three attempts (docs/seir.md, Offset constancy): the reset (K2); the window away from both rails with the OTA sized for the offset's tilt (N3); a narrower window (g = 0.4). The offset trend fell from +0.10 to +0.14 to about +0.03 LSB and seir_inl_error from 2.5 to 3.5 to about 1.1 to 1.4 LSB, still above 0.7; the OTA's term remains, half of it from the input common mode's path, which the sizing does not model (O5)
     - seir bench's offset_trend_lsb at every corner (signoff run at 76fdc91); open, out of reach after three attempts (azuslope:seir:extracted)
   * - K2
     - the reset of VOP does not finish: 0.2 V/us at the end of t_rst, each period keeps 0.77 of the last
     - high
     - VH and VL diodes at 24 uA and gm/ID 15 with 1 um feeds, reset switches 10 and 5 um; the sizing predicts tau, slew and memory and holds the memory to 1e-6 at every corner
     - row reset_memory (signoff run at 4d93dea: 0.001 to 0.075 ppm); ``ramp_predicted_against_ngspice`` (tau within x1.5), ``reset_memory_either_side_of_one_ppm``; fixed
   * - K3
     - the seir bench's figure is not settled: SEL-low periods 11 and 12 differ by 0.19 LSB of trend
     - high
     - the post step prints the settling trend (ramp 1 against the SEL-low edge before it) and the offset trend; row seir_settling holds the first to 0.02 LSB at every corner
     - row seir_settling (signoff run at 4d93dea: at most 0.0076 LSB); tests of ``trend_lsb`` and the synthetic seir.txt cases; fixed
   * - N3
     - a 90 dB two-stage OTA sags to 78.5 and 69.5 dB within 0.43 and 0.33 V of the rail, an offset error of 1.5 to 8.5 ppm FS across the window against 0.3
     - high (stretch row)
     - VRAMP's windows held from ota.window_min_v = 0.7 V to ota.window_headroom_v = 0.5 V below VDD (0.86 V and 0.94 V below VDD at their closest, `azuslope build`); the OTA sized for gain_db_min + 6 dB at both ends and for a predicted tilt of at most 0.02 LSB: first stage at 0.75 um, sink 51.87 x 4 um; the gain stays in the sink, so at 0.45 um it falls to 62.0 to 62.5 dB (predicted) and the fault ota_output_short stays caught; no cascoded first stage, since its gain would lift the shortened sink's gain one for one past 66 dB
     - rows ota_gain_window_lo, ota_gain_window_hi (at least 66 dB), ota_pm_stage (at least 45 deg), fault ota_output_short (signoff run at 76fdc91); fixed for the gain, the tilt as K1
   * - O1
     - with the tap raised to 0.8 V the string on VSS put some 800 kOhm behind it: CF's current at each edge's start settled into the window, a TAP term of +0.131 LSB at tt
     - high (stretch row)
     - the string stands on the NMOS diode MNF (2 x 1 um); the TAP term fell to -0.0001 LSB in the same study. A TAP term of up to +0.017 LSB at ss_wcs_lo remains, a rise in the window's middle that more current into the diode makes larger; not traced
     - study decks outside the project (schematic, tt and ss_wcs_lo); ``the_string_stands_on_its_diode_and_the_tap_sits_its_vgs_above``; fixed for the settling, the rest open under K1
   * - O2
     - with the PMOS reference at Is = 1 uA the reset's kick on PREF settled slowly on the extracted block: tau 63 ns, 61 to 1123 ppm kept a period (row reset_memory, at most 1 ppm)
     - high
     - PREF's branch carries 2 uA, independent of Is
     - row reset_memory (signoff run at 76fdc91); fixed
   * - O3
     - KLU stopped 7 of the 10 extracted seir runs at a DIR edge (timestep too small)
     - high
     - the seir bench solves with SPARSE
     - rows seir_settling, seir_second_estimate, seir_levels (signoff run at 76fdc91); fixed
   * - O4
     - two risers of one net 30 nm apart on its track drew merged Via3s (DRC V3.a in rampgen)
     - medium
     - a riser shares another's x on its own net's track or keeps the via space from it
     - ``same_net_risers_share_a_via_or_keep_the_via_space``; drc (signoff run at 76fdc91); fixed
   * - O5
     - the sizing's predicted tilt, from the gain's change with VRAMP's level at a fixed input common mode, reads about half of the bench's OTA term (tt: +0.0135 against +0.0272 LSB, schematic, attempt 2) and less at the fs corners
     - medium
     - none yet: a map of the OTA's static error along the transient's VOUT and common mode gives +0.032 LSB, so the rest is the common mode's path; the gain tables hold no offset against the common mode. The comparison misses its factor of 2 at most corners and is listed. The gain at the window's top is also read 5 dB high at 3.63 V (76.0 predicted, 71.1 dB extracted): the tables end at \|Vds\| 2.0 V, and the sink sits at 3.13 V there
     - docs/seir.md, Offset constancy; listed in docs/misses.md
   * - O6
     - the crossing study puts the reset's memory at 2.48 ppm at x_tt_hot and 2.36 ppm at x_ff_hot_lo (125 C), against row reset_memory's 1 ppm
     - medium
     - none yet: the specification's corners are at 27 C (at most 0.26 ppm there); a stiffer reset (more current into VH and VL, or wider switches) costs supply current and area that this issue did not spend
     - docs/crossings.md (signoff sim at ec305d0); listed in docs/misses.md
   * - D1
     - draw of seed 20261224: XMISELN at twice its length; SEL's trip point 1.484 to 1.680 V, no ramp figure moves
     - low
     - none: SEL still swings rail to rail; no row of the block's purpose should fail
     - ``draw_cases``; listed (azuslope:draw:seln_long)
   * - D2
     - XR67 shorted (string_segment_short again): T0 one segment lower (8.2 mV), offset unchanged
     - low
     - none: only a reset-level row tighter than one segment would see it, and the corner spread is wider
     - ``draw_cases``; listed (azuslope:draw:string_segment_short)
   * - D3
     - XMPV's drain open: VCP 2.10 to 0 V, the PMOS cascodes in triode, slope_mismatch 0.137 to 0.272 %
     - medium
     - a bias-level row on VCP would catch it; the supply current moves 0.9 % only
     - ``draw_cases``; listed (azuslope:draw:vcp_diode_open)
   * - D4
     - XMPCS's gate held at VSS: Is and T0 up 0.62 %
     - low
     - a row on the tap's supply sensitivity, which the cascode exists for, would catch it (not run)
     - ``draw_cases``; listed (azuslope:draw:string_cascode_gate)
   * - D5
     - XMS1P at twice its length: slope_mismatch 0.137 to 0.183 %
     - low
     - none within the 1 % row; SEIR uses falling edges only
     - ``draw_cases``; listed (azuslope:draw:s1p_long)
   * - D6
     - 1 kOhm from OTAB to VH: VH 2.592 to 2.584 V, supply current 116.12 to 88.58 uA
     - medium
     - a supply current row with a lower limit at nominal IBIAS would catch it; VH, a 24 uA diode, moves too little for a VH row
     - ``draw_cases``; listed (azuslope:draw:otab_vh_short)
   * - D7
     - draw of seed 20261225: XR12, the last fine trim segment, at twice its length; at tt's trim code 2 it lies below the tap, so T0 and VRAMP rise by 0.5 mV and the offset stays 0.5042 % FS
     - low
     - none: only code 4 spans XR12, and there the offset would be 1.265 instead of 1.2 Delta0 (the sizing's rppd sum, not run), inside the offset row
     - ``draw_cases``; listed (azuslope:draw:trim_segment_long)
   * - D8
     - XMIDIRP at twice its length: DIR's trip point 1.484 to 1.264 V, the ramp figures move by 0.00002 % and 0.07 mV at most
     - low
     - none: DIR still swings rail to rail; no row of the block's purpose should fail
     - ``draw_cases``; listed (azuslope:draw:dir_inverter_long)
   * - D9
     - XR58 and XR45 (drawn twice), each at twice its length: T0 and VRAMP 7.5 to 7.9 mV higher (Is times the added 3.86 kOhm), offset unchanged
     - low
     - none: as for D2, only a reset-level row tighter than one segment would see it
     - ``draw_cases``; listed (azuslope:draw:string_segment_long)
   * - D10
     - XMPC0 at half its width: P0 2.965 to 3.003 V, Is and T0 up 0.05 %
     - low
     - none: 0.05 % lies far inside IBIAS's 10 % tolerance; only a check of XMP0's drain-source voltage (0.335 to 0.297 V) against the 0.3 V at which the mirrors are sized would see it
     - ``draw_cases``; listed (azuslope:draw:p0_cascode_narrow)
   * - D11
     - XMPL at half its width: VL 0.688 to 0.647 V, supply current 116.12 to 104.03 uA, slope_mismatch 0.137 to 0.147 %
     - medium
     - a VL row would catch it, or a supply current row with a lower limit at nominal IBIAS (10 % down)
     - ``draw_cases``; listed (azuslope:draw:vl_source_narrow)
   * - N1
     - the pixel cannot give a 1.2 V signal range: about 0.6 V at 2.97 V
     - high
     - Cr/Cc = 0.770 maps the column's 0.6 V (column.signal_max_v) onto VRAMP's least window span, 0.779 V (ss_wcs_lo, IBIAS -10 %); both benches take the column's reset level from a pixel replica (RST, SF, RS) at the corner, and step it down by 0 to 0.6 V
     - ``the_committed_specification_loads_and_is_a_comparators``; row delay (comparator signoff: 179 to 195 ns); fixed
   * - N2
     - an auto-zeroed comparator cannot see a slow input on the column: it decides on changes since AZ
     - high
     - the benches AZ once with the column at reset and VRAMP at its start, then step the column and run the ramp; the decision instant is where Cr x (the ramp's change) = Cc x signal
     - rows delay and delay_spread at every corner (comparator signoff); fixed for the benches, delay_spread open (Q6)
   * - Q1
     - ngspice's default gmin (1 pS per junction) drains the AZ hold nodes X, Y and G6 by some 3.5 uV/us, a delay growing with the signal
     - medium
     - both decks set gmin to 1 fS and give every node 1 fS to ground (rshunt), which the operating point of a mismatch sample needed
     - cmp_tran and cmp_offset (comparator signoff); fixed
   * - Q2
     - Cr/Cc read by AC at 1 MHz reads 6e-4 high (7 ns of spread), and read on X alone misses COL's 0.17 fF to Y (4.7 ns per 0.15 V on the extracted cell)
     - high
     - Cr/Cc read at 1 kHz on X - Y
     - cmp_tran: signals 0.15 to 0.6 V within 0.4 ns of each other (comparator signoff); fixed
   * - Q3
     - the balance read on VRAMP itself adds the bus's R x cbus (5 ns) to the no-signal delay alone
     - high
     - the balance is read on the ideal ramp's change
     - ``tran_balance_is_read_on_the_ideal_ramp``; fixed
   * - Q4
     - with equal AZ switches the offset is -0.2 mV and the no-signal run can decide before the ramp starts; on the extracted cell AZ's 1.18 fF to D2 (0.19 fF to D1) put it at -11 mV
     - high
     - SX wider than SY by the charge equation's 0.04 um plus 0.11 um for the layout (switch_x_layout_um, found on the extracted cell); a VSS track between AZ and D2
     - row offset_mc: +0.66 to +1.53 mV over 40 samples (comparator signoff); ``offset_predicted_against_cmp_offset`` (sense positive); fixed, the width steep (docs/comparator-design.md)
   * - Q5
     - at 125 C SY's leakage into D2, held near VSS before a decision, drains Y: a 0.6 V signal decided 119 ns early at ff
     - medium
     - SD, an off NMOS from D2 to X, drains X alike (26 ns left at ff and 125 C on the schematic)
     - study decks at 125 C; the crossing study (docs/crossings-comparator.md); the rest listed in docs/misses.md
   * - Q6
     - on the extracted cell the no-signal run decides 19 to 31 ns before the others: its second stage starts in its linear range, the others' at VDD, and D2's and G6's wiring to N2 carries the difference
     - high
     - tail 1.7 uA, C6 for a 5 % step (37 to 23 ns at tt); a compact D2 not tried
     - row delay_spread, open in signoff/pending (comparator signoff: 19.5 to 31.2 ns)
   * - Q7
     - the fault cmp_az_open left 2 of 40 samples without a decision in the coarse sweep, so the row erred instead of failing
     - medium
     - the coarse sweep's measures may fail; the post step falls back on the coarse sweep, and gives the sweep's amplitude with the missing decision's sign where neither sweep decides
     - ``no_decision_in_either_sweep_gives_the_amplitude_with_the_missing_decisions_sign``; fault cmp_az_open caught (comparator signoff); fixed
   * - B1
     - IBIAS enabled after VDD: the extracted bias rests with VCN below threshold and IBIAS at the supply, with no ramp at tt, ss_wcs_lo and fs_bcs_lo (``signoff sim`` of the startup bench at eda0c37)
     - high
     - MPSU, a PMOS diode from IBIAS onto VCN
     - rows startup_swing and startup_offset (signoff)
