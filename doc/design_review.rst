Design review notes
===================

The plan ("azuslope: architecture") had one design review before any work ("Design review of the
ramp generator plan", findings R1 to R7); the project's review table ("Review table") names the
test or run that covers each of those findings. This document holds the cases of later reviews.

Second review of the plan
-------------------------

Cases found by reading the plan and the specification; nothing was simulated in that review.

Case 1: IBIAS has no value or tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

What it says
   I1, I2 and the offset-string current Is are all mirrors of IBIAS, so the swing S and the tap
   voltage Vtap move with it. Every bench feeds IBIAS from an ideal source, so no run varies it,
   and the plan gives IBIAS neither a value nor a tolerance. An untrimmed on-chip reference can
   plausibly vary by +-10% (the plan puts cap_cmim at +-10% and R C at +-20%). At IBIAS -10% with
   cap wcs the swing falls below its 2.0 V limit; at IBIAS +10% in fs_bcs_lo the top of VRAMP
   passes the 2.97 V supply and the ramp clips.

What was run
   Arithmetic only, from the plan's figures (Section 3); no simulation, since the charge pump is
   not built. S = 2.18 V x 0.9 = 1.96 V at IBIAS -10%, cap wcs (limit 2.0 V). Top of VRAMP =
   0.25 V x 1.1 + 0.95 x (2.64 V x 1.1) = 0.275 + 0.95 x 2.90 = 3.03 V at IBIAS +10%, fs_bcs_lo,
   against 2.97 - 0.2 = 2.77 V. Both figures agree with the case. Rebudgeted by the same
   arithmetic: I1 = I2 of at least 0.377 uA (0.38 uA keeps 2.02 V at IBIAS -10%), and g at most
   0.837 to 0.825 for a nominal Vtap of 0.25 to 0.28 V, so g about 0.83.

The OTA's part
   The buffer's OTA also takes its bias from IBIAS, and it is built. specs/rampgen.toml now
   states the tolerance (``ibias_tolerance_pct = 10.0``); the ota_ac bench runs its AC analysis
   again at IBIAS -10% and +10% and prints ``gain_ibias_lo_db`` and ``gain_ibias_hi_db``; two rows
   of the project's own sign-off configuration (``ota_gain_ibias_lo``, ``ota_gain_ibias_hi``, at
   least 66 dB) hold them at every corner on the extracted netlist. ``signoff run
   signoff/rampgen.toml`` on the area-minimised OTA: 73.1 to 73.6 dB at -10% and 72.7 to 73.3 dB at
   +10%, worst at fs_bcs_lo in both (nominal 72.9 to 73.5 dB); docs/ota.md quotes the run per corner.
   The OTA holds.

State
   Charge pump: not built yet. The rule is in the charge pump's description ("Charge pump", section "IBIAS:
   interface figure"): IBIAS nominal with a tolerance of +-10%; I1, I2, Vtap and g sized at the
   IBIAS limits; the ramp bench run at both IBIAS limits in the cap corners. The case is on
   signoff/pending under the rows rampgen:spec:swing and rampgen:spec:ramp_deviation.
