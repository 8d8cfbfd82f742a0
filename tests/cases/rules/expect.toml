# What rules/measure.py must print for the cases that cases.py draws beside the regular grid of
# spacing cases (which tests/rules.rs checks from the rules in src/tech). A figure is in um; text
# must appear in the figure's line, or in an unmeasured line where the case names no rule.
# at_x is the x of the reported place, in um. unmeasured must appear in an unmeasured line of a
# case whose rule is still measured.

[[case]]
name = "lu_under"
exit = 0
rule = "LU.b"
value = 19.995

[[case]]
name = "lu_over"
exit = 1
rule = "LU.b"
value = 20.005

[[case]]
name = "lu_two_worse_first"
exit = 1
rule = "LU.b"
value = 23.0
at_x = -23.0

[[case]]
name = "lu_two_worse_last"
exit = 1
rule = "LU.b"
value = 23.0
at_x = 24.0

[[case]]
name = "lu_between_ties"
exit = 0
rule = "LU.b"
value = 16.25
at_x = 14.25

[[case]]
name = "lu_uncontacted_tie"
exit = 1
rule = "LU.b"
value = 32.0

[[case]]
name = "lu_nwell_tie"
exit = 0
rule = "LU.b"
value = 2.0

[[case]]
name = "lu_no_tie"
exit = 1
rule = "LU.b"
text = "no substrate tie"

[[case]]
name = "lu_not_manhattan"
exit = 2
text = "Activ is not Manhattan"

[[case]]
name = "m1_e_two_worse_first"
exit = 1
rule = "M1.e"
value = 0.2
at_x = 1.1

[[case]]
name = "m1_e_two_worse_last"
exit = 1
rule = "M1.e"
value = 0.2
at_x = -0.1

[[case]]
name = "m1_e_hand"
exit = 0
rule = "M1.e"
value = 0.225

[[case]]
name = "m2_e_notch"
exit = 1
rule = "M2.e"
value = 0.235

# a cell without Activ is measured: it has no N+ Activ
[[case]]
name = "no_activ"
exit = 0
rule = "LU.b"
text = "none: no N+ Activ outside NWell"

[[case]]
name = "truncated"
exit = 2
text = "not readable as GDS"

[[case]]
name = "garbled"
exit = 2
text = "not readable as GDS"

[[case]]
name = "lu_contact_touching"
exit = 1
rule = "LU.b"
text = "no substrate tie"

[[case]]
name = "lu_array"
exit = 1
rule = "LU.b"
value = 22.0
at_x = 21.0

[[case]]
name = "m1_e_jog"
exit = 1
rule = "M1.e"
value = 0.21

[[case]]
name = "m1_e_jog_neighbour"
exit = 1
rule = "M1.e"
value = 0.21

[[case]]
name = "m1_e_bump"
exit = 1
rule = "M1.e"
value = 0.21

[[case]]
name = "m1_e_half_nm"
exit = 1
rule = "M1.e"
value = 0.2195

[[case]]
name = "m1_diagonal"
exit = 2
text = "Metal1 is not Manhattan"

[[case]]
name = "ghost"
exit = 2
text = "placed but not defined in the file: device"

[[case]]
name = "stray"
exit = 2
text = "cell stray_via: M1.e: Metal1 is not Manhattan"

[[case]]
name = "lu_nsd_block"
exit = 0
rule = "LU.b"
value = 2.0

[[case]]
name = "lu_nsd_block_under"
exit = 0
rule = "LU.b"
value = 19.995
at_x = 20.995

[[case]]
name = "lu_nsd_block_over"
exit = 1
rule = "LU.b"
value = 20.005
at_x = 21.005

# the Cont on the N+ side does not make the butted pSD Activ a tie
[[case]]
name = "lu_butted_tie"
exit = 1
rule = "LU.b"
text = "no substrate tie"

[[case]]
name = "lu_butted_tie_contacted"
exit = 0
rule = "LU.b"
value = 9.0
at_x = 10.0

[[case]]
name = "lu_nplus_only"
exit = 1
rule = "LU.b"
text = "no substrate tie"

[[case]]
name = "m1_e_narrow_continuation"
exit = 0
rule = "M1.e"
text = "none: no run above 1.000 um"

[[case]]
name = "m1_e_narrow_continuation_over"
exit = 1
rule = "M1.e"
value = 0.21

[[case]]
name = "tm2_narrow_continuation"
exit = 0
rule = "TM2.bR"
text = "none: no run above 50.000 um"

[[case]]
name = "tm2_narrow_continuation_over"
exit = 1
rule = "TM2.bR"
value = 3.0

# the stretch at 0.215 um is 0.6 um long, under the run; the whole run is at 0.25 um
[[case]]
name = "m1_e_step"
exit = 0
rule = "M1.e"
value = 0.25

[[case]]
name = "m1_e_step_over"
exit = 1
rule = "M1.e"
value = 0.215

[[case]]
name = "m1_e_array_pass"
exit = 0
rule = "M1.e"
value = 0.225
at_x = -0.1125

[[case]]
name = "m1_e_array_break"
exit = 1
rule = "M1.e"
value = 0.215
at_x = -0.1075

[[case]]
name = "m2_e_metal_only"
exit = 1
rule = "M2.e"
value = 0.235

[[case]]
name = "empty"
exit = 0
rule = "LU.b"
text = "none: no N+ Activ outside NWell"

[[case]]
name = "tm2_octagon"
exit = 2
rule = "LU.b"
value = 2.0
unmeasured = "cell tm2_octagon: TM2.bR: TopMetal2 is not Manhattan"

[[case]]
name = "gatpoly_diagonal"
exit = 0
rule = "LU.b"
value = 2.0
