# Charge pump

State: built on the schematic (cells/rampgen.spice, written by `azuslope build specs/rampgen.toml`
from src/blocks/rampgen.rs and sized in src/sizing/rampgen.rs); not laid out yet. The rows it serves,
rampgen:spec:swing, slope_mismatch, ramp_deviation, offset and offset_mc, stay on signoff/pending
until the layout exists; signoff judges each on the schematic (items ROW/schematic). The section
"As built" gives the figures and the runs that made them; the sections after it are the plan's
description and the arithmetic of the second review, case 1, as written before the block was built.

## As built

Choices (specs/rampgen.toml, [rampgen]): IBIAS 5 uA nominal, +-10% (ibias_tolerance_pct);
C = 5 pF; I1 = I2 = 0.4 uA; Is = 2 uA; CIN = 1 pF, CF = 1.25 pF (g = 0.8, case 1's rule 2);
Vtap about 0.28 V (rule 3); t_rst = 0.5 us; mirrors L = 4 um at gm/ID 10 with cascodes at one
current density; reset levels VH = VDD - |Vgs| and VL = Vgs of diodes at 1 uA; transmission-gate
steering; 29 rppd segments of 0.5 x 9.07 um (4.8 kOhm by the equation above).

Predicted against simulated (`cargo test --release --test ramp_predicted -- --nocapture`, ramp
bench on the schematic, ngspice-45):

| corner | swing_v pred / sim | offset_pct pred / sim | vramp_max_v pred / sim |
|---|---|---|---|
| tt | 2.667 / 2.631 | 0.500 / 0.511 | 2.358 / 2.333 |
| ss_wcs_lo | 2.425 / 2.390 | 0.550 / 0.562 | 2.170 / 2.142 |
| ff_bcs_hi | 2.962 / 2.928 | 0.450 / 0.459 | 2.589 / 2.567 |
| sf_wcs_hi | 2.425 / 2.396 | 0.550 / 0.561 | 2.170 / 2.153 |
| fs_bcs_lo | 2.962 / 2.920 | 0.450 / 0.460 | 2.589 / 2.554 |

Signoff on the schematic (`signoff run signoff/rampgen.toml`, at the commit that built the block),
worst corner of each row: slope_mismatch 0.174% (sf_wcs_hi), ramp_deviation 0.038% FS (ff_bcs_hi),
offset 0.459 to 0.562% FS (worst ss_wcs_lo), offset_mc 0.497 to 0.529% FS over 40 samples at tt,
swing 2.390 V (ss_wcs_lo), supply current 65.3 uA (ff_bcs_hi). At IBIAS -10%: swing 2.153 V
(ss_wcs_lo), ramp_deviation 0.039% FS; at IBIAS +10%: ramp_deviation 0.037% FS (project rows
swing_ibias_lo, ramp_deviation_ibias_lo and _hi, printed only until the layout exists). The offset
row's margin is thin at the cap corners (0.562 against 0.6): the cap corner spends +-10% of the
+-20% window, as the plan says, and the mirrors add about +2% at every corner.

## Circuit (plan Section 3)

- Bias (item 1). IBIAS, the reference current from the chip's bias block, flows into an hv NMOS diode.
  Cascoded hv mirrors copy it to I1 (PMOS source), I2 (NMOS sink) and Is, the offset-string
  current. The benches feed IBIAS from an ideal source outside the block.
- Generator, `chargepump` (item 2). Two grounded cap_cmim capacitors CP = CM = C, common-centroid. DIR
  steers I1 into one node and I2 out of the other, then swaps them, so both sources always conduct:
  dVd/dt = +-(I1 + I2) / Cn on both edges, with Cn = C + CIN + Cpar the whole node capacitance.
  A lone I1/I2 mismatch cancels in Vd. The common mode drifts by (I1 - I2) / (2 Cn) per second;
  RST returns both nodes to their start levels once a period, at the start of a falling edge of Vd
  (DIR = 0). The ramp bench prints the common-mode drift over three periods (cm_drift_v).
- Offset, `offset_string` (item 4). An rppd string carries Is; SEL moves the buffer's reference by one
  segment, Delta = Is R_u, each segment R = Rsh l / (w + dW) + 2 Rc / w. Full scale over the
  window is FS = 0.9 g (I1 + I2) tedge / Cn, so offset/FS = Is R_u Cn / (0.9 g (I1 + I2) tedge):
  IBIAS, the supply and the MOS corners cancel, since Is, I1 and I2 are mirrors of IBIAS.

Plan's nominal budget (tt): C = 5 pF, CIN = CF = 1 pF, I1 = I2 = 0.37 uA, t_rst <= 0.5 us, so
S = (I1 + I2)(tedge - t_rst) / Cn = 2.18 V at cap wcs and 2.64 V at cap bcs. Vtap sits 0.2 to
0.3 V above VSS; the top of VRAMP, Vtap + g S, stays at least 0.2 V below VDD at every corner.

## IBIAS: interface figure

| figure | value | source |
|---|---|---|
| IBIAS nominal | 5.0 uA | azuslope's specification, key ota.ibias_ua: the one IBIAS figure it has, fed by the ota_ac bench |
| IBIAS tolerance | +-10% (4.5 to 5.5 uA) | second review of the plan, case 1 |

The block is sized to meet every row of the specification for any IBIAS within the tolerance. S and Vtap scale
with IBIAS; the offset/FS ratio does not.

### Sizing at the IBIAS limits

Arithmetic from the plan's figures (Section 3), not a simulation. The plan's S values scale
linearly with I1 + I2.

The case against the plan's budget (I1 = I2 = 0.37 uA, Vtap = 0.25 V, g = 0.95):

| check | arithmetic | result | limit |
|---|---|---|---|
| swing, IBIAS -10%, cap wcs | 2.18 V x 0.9 | 1.96 V | >= 2.0 V: fails |
| top of VRAMP, IBIAS +10%, fs_bcs_lo | 0.25 x 1.1 + 0.95 x (2.64 x 1.1) = 0.275 + 0.95 x 2.90 | 3.03 V | <= 2.97 - 0.2 = 2.77 V: fails (above the 2.97 V supply, so the ramp clips) |

The rules:

1. Swing. S at IBIAS -10% and cap wcs stays >= 2.0 V: S(wcs, nominal) >= 2.0 / 0.9 = 2.22 V, so
   I1 = I2 >= 0.37 uA x 2.22 / 2.18 = 0.377 uA at IBIAS nominal (before any margin for Cpar).
   With I1 = I2 = 0.38 uA: S = 2.24 V at cap wcs, 2.02 V at IBIAS -10%; S = 2.71 V at cap bcs,
   2.98 V at IBIAS +10%.
2. Top of VRAMP. At IBIAS +10% in fs_bcs_lo (2.97 V), 1.1 Vtap + g x 1.1 S(bcs) <= 2.77 V:
   g <= (2.77 - 1.1 Vtap) / (1.1 S(bcs)).

   | I1 = I2 | Vtap (nominal) | 1.1 Vtap | 1.1 S(bcs) | g at most |
   |---|---|---|---|---|
   | 0.37 uA (plan) | 0.25 V | 0.275 V | 2.904 V | 0.859 |
   | 0.38 uA | 0.25 V | 0.275 V | 2.982 V | 0.837 |
   | 0.38 uA | 0.28 V | 0.308 V | 2.982 V | 0.825 |

   Hence g about 0.83 (CF about 1.2 x CIN). g = 0.82 holds every row of the table: the top is
   0.308 + 0.82 x 2.982 = 2.75 V with Vtap = 0.28 V.
3. OTA input range. The OTA's inputs run from Vtap to Vtap + g S / 2 (plan Section 3, item 3);
   azuslope's specification gives that range as ota.input_cm_min_v = 0.25 V to
   ota.input_cm_max_v = 1.55 V. At IBIAS -10%, Vtap = 0.25 V x 0.9 = 0.225 V lies below 0.25 V;
   Vtap = 0.28 V gives 0.252 V. At IBIAS +10% in fs_bcs_lo with Vtap = 0.28 V and g = 0.82, the top
   is 0.308 + 0.82 x 2.98 / 2 = 1.53 V, inside the range. So Vtap about 0.28 V, or an OTA range
   that reaches 0.22 V.
4. Offset. offset/FS has g in its denominator: R_u is sized with the g chosen here.
5. Ramp bench at both IBIAS limits. Besides the specification's corners (IBIAS nominal), the ramp
   bench runs at IBIAS -10% and +10% in each corner with a cap corner (ss_wcs_lo, sf_wcs_hi,
   ff_bcs_hi, fs_bcs_lo), eight runs, and prints swing_v, deviation_pct, vramp_min_v, vramp_max_v
   and ota_cm_v. The swing and ramp_deviation limits apply in all eight. These runs are the
   project's own; the rows rampgen:spec:swing and rampgen:spec:ramp_deviation on signoff/pending
   name them.
