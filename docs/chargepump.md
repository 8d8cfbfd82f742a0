# Charge pump

The ramp generator is sized in src/sizing/rampgen.rs and written by `azuslope build
specs/rampgen.toml` from src/blocks as cells/rampgen.spice, and drawn from the same cells as one
flat layout cell `rampgen` with the OTA inside (src/layout/rampgen.rs). signoff judges every row on
the extracted netlist; docs/rampgen.md tables the last run at every corner.

## Circuit

- Bias. IBIAS, the reference current from the chip's bias block, flows into a cascoded hv NMOS
  diode. Cascoded hv mirrors copy it to I1 (PMOS source), I2 (NMOS sink), Is (the offset string)
  and the OTA's bias. The cascodes' gate VCN is made from the PMOS mirror, whose reference branch
  passes one of those cascodes, so the loop starts through MPSU, a small PMOS diode from IBIAS onto
  VCN: while VCN is low IBIAS cannot reach its diode and rises until MPSU lifts VCN, and in operation
  VCN lies 0.149 to 0.154 V above IBIAS and MPSU is off (the start-up bench's vcn_v and
  ibias_pin_v in the signoff run at 94fddb0). The block therefore starts whatever the order in which
  VDD and IBIAS come up, and again after IBIAS is removed and restored. The benches feed
  IBIAS from an ideal source outside the block, except the start-up bench, which enables a PMOS
  mirror after the supply.
- Generator (`chargepump`). Two grounded cap_cmim capacitors CP = CM = C, each two plates of C/2. DIR steers I1 into one
  node and I2 out of the other through transmission gates, then swaps them, so both sources always
  conduct and dVd/dt = +-(I1 + I2)/Cn with Cn = C + CIN + Cpar. RST returns VOP to VH through a
  single PMOS and VOM to VL through a single NMOS once a period, at the start of a falling Vd edge.
- SC stage. CIN from VOP to INM and from VOM to INP, CF to VRAMP and to the selected tap, reset with
  RST, so VRAMP = Vtap - g (Vd - Vd(RST)) with g = CIN/CF.
- Offset (`offset_string`). An rppd string carries Is, through 12 fine segments of R_u/10 and then
  coarse segments of R_u, and stands on an hv NMOS diode, MNF, that carries Is (String foot below). SEL moves the reference from T0 to T1, which the static TRIM code connects
  to the fine tap 8 to 12 segments lower (see Trim below), so Delta = (8 + code)/10 Is R_u with R_u = Rsh l/(w + dW) + 2 Rc/w, and offset/FS = Is R_u Cn /
  (0.9 g (I1 + I2) tedge). IBIAS, the supply and the MOS corners cancel in that ratio.

Each OTA input is a divider of CIN from its generator node and CF to its fixed end. INP therefore
rises from Vtap by g/(1 + g) of VOM's excursion, and VOM carries C + CIN/(1 + g) because CINB ends
on that divider instead of a virtual ground. VRAMP ends each period g (I1 + I2) t_rst / Cn below
Vtap, since the falling Vd edge integrates t_rst less than the rising one.

## Choices

| figure | value | reason |
|---|---|---|
| IBIAS | 5 uA, +-10 % | interface figure (second review of the plan, case 1) |
| C | 5 pF | plan budget |
| I1 = I2 | 0.4 uA | swing >= 2.0 V at IBIAS -10 %, cap wcs |
| Is | 1 uA | the fine segment, R_u/10, at least 0.5 um of rppd at g = 0.4 |
| CIN, CF | 0.8 pF, 2.0 pF (g = 0.4) | a narrow window far from both rails, where the OTA's gain is flat (docs/seir.md, Offset constancy) |
| Vtap | 0.9 V: the diode MNF (2 x 1 um, 0.690 V at tt), 41 coarse segments of 0.5 x 9.39 um and 12 fine of 0.5 x 0.695 um | the window starts above ota.window_min_v = 0.7 V at every corner |
| MPSU | PMOS diode, 1 x 1 um | any size lifts VCN with the few uA of IBIAS, and it sits in the PMOS row, which is shorter than the NMOS row |
| PMOS reference | 2 uA | PREF, which drives the 24 uA VL feed's gate, settles from the reset's kick (Reset levels below) |
| t_rst | 0.5 us | ends before the window opens |
| mirrors | L = 4 um, gm/ID 10, cascodes at one current density | offset_mc |
| resets | PMOS (10 um) to VH, NMOS (5 um) to VL | the other half of a transmission gate stays off there |
| VH, VL | diodes at 24 uA, gm/ID 15, L = 1 um (PMOS 179.37 um, NMOS 50.19 um wide) | the reset keeps at most 1e-6 of the last period's level (Reset levels below) |

Vtap lies well above the plan's 0.2 to 0.3 V, and g below its 1. SEL moves VRAMP's level by Delta,
so the OTA's error term enters the offset as (1 + g) Delta/A at VRAMP's level, and a gain that sags
towards either end of VRAMP's travel tilts the offset across the window, which SEIR reads as a bend.
The sizing holds VRAMP's measurement windows between ota.window_min_v = 0.7 V and
ota.window_headroom_v = 0.5 V below VDD at nominal IBIAS at every corner; `azuslope build` at
76fdc91 puts them at 0.856 V (ff_bcs_hi_rbcs) and 0.941 V below VDD (fs_bcs_lo_rwcs) at their
closest.

## String foot

The string stands on MNF, an hv NMOS diode of 2 x 1 um that carries Is, so that Vtap is the
diode's Vgs (0.690 V at tt, 0.641 to 0.737 V over the corners, predicted from the tables) plus Is
times the segments. A string from VSS up to a 0.8 V tap puts Vtap/Is, some 800 kOhm at 1 uA, behind
the tap. CF's current at each edge's start then settles through it for microseconds into the
measurement window, and through one segment more for ramp 1 than for ramp 2: the offset between the
ramps tilted by 0.13 LSB of the seir bench's model at tt (study decks on the schematic outside the
project). On the diode the same study gave 0.0001 LSB. The diode is 2 um wide, not the 1.085 um that
gm/ID 12 gives: below about 2 um the narrow-width effect puts its Vgs under the tables' (34 mV at
1.085 um, 11 mV at 2 um, one ngspice operating point each at tt).

## Trim

The offset is a product of an rppd value and a cap_cmim value, and the two corners together span
0.81 to 1.21 of nominal against a window of 0.8 to 1.2. The trim selects the offset tap among five,
at 0.8, 0.9, 1.0, 1.1 and 1.2 of the nominal offset.

| TRIM2 TRIM1 TRIM0 | code | tap below T0 | offset |
|---|---|---|---|
| 000 | 0 | 8 fine segments (F8) | 0.8 Delta0 |
| 001 | 1 | F9 | 0.9 Delta0 |
| 010 | 2 | F10 | Delta0, the nominal code |
| 011 | 3 | F11 | 1.1 Delta0 |
| 100, 101, 110, 111 | 4 | F12 | 1.2 Delta0 |

The pins are static digital inputs, 0 to VDD. A tree of three hv NMOS switches connects each tap to
T1, so that every code sees the same series resistance. The ramp's displacement current through CF
flows through the selected path, and with one switch fewer on code 4 its step was 12.5 % of Delta0
rather than 10 %. Unused codes decode to code 4, so TAP is never left undriven.

On the chip the self-test sets the code. It measures the offset as the mean of t_k(ramp 2) -
t_k(ramp 1) over the codes that neither ramp overruns, divided by 0.9 tedge, which equals Delta/FS
for a straight ramp and needs neither the converter's gain nor its range. At least 64 conversion
pairs per code are averaged (64 columns on one ramp pair). It then takes the code whose offset lies
nearest 0.5 % FS, the offset going as 8 + code.

The ramp bench does the same within its deck. Probes of one fine segment and one integrating plate
at the corner predict the start code, the offset over the windows picks the nearest code, and the
transient runs again at that code only when it differs (`sizing::rampgen::trim_code` and the deck's
control lines, held equal by `the_deck_chooses_as_the_sizing_does`). The IBIAS rows run one
transient at the predicted code.

## Two IBIAS figures

specs/rampgen.toml holds rampgen.ibias_ua, the chip's reference into the block, and ota.ibias_ua,
the OTA's own bias current drawn from its IBIAS pin by the mirror MNO. The OTA is sized and benched
as a cell of its own, so it needs its own figure. Both are 5 uA, and MNO mirrors 1:1.

## Reset levels

At the end of each rising Vd edge VOP and VOM lie above VH and VL: the edge integrates t_rst more
than the falling one, and I1 and I2 differ by a few per cent. RST shorts each node, with C + CIN on
it, onto its diode. Where the excess turns the diode off, only its feed removes the charge, at the
reset current; the diode then restores the level with tau = C (1/gm + R_on). What the reset leaves
of the excess is carried into the next ramp, and a change of the reset level between a SEL-low and
a SEL-high period is read by SEIR as a change of the offset (design review, finding K2). The first
design fed each diode from a 1 uA mirror: VOP still fell by 0.2 V/us at the end of the 0.5 us
reset, and each period kept about 0.77 of the last.

A reset's step kicks PREF, the gate of every PMOS mirror and of the 24 uA VL feed among them.
With PREF's reference branch at Is = 1 uA, PREF settled so slowly on the extracted block that the
reset took 63 ns where the schematic's took 25 ns, and a period kept 61 to 1123 ppm of the last (row
reset_memory, at most 1 ppm; signoff run at 4325fcb). The reference branch carries 2 uA, and the
ramp bench on the extracted block then gave 29 to 34 ns and 0.02 to 0.26 ppm at tt, ss_wcs_lo and
fs_bcs_lo_rwcs (`signoff sim signoff/rampgen.toml ramp` at a1cce0a).

The sizing now puts each diode at rampgen.reset_ua = 24 uA and gm/ID = 15 (L = 1 um) and feeds it
from a 1 um device on its mirror reference's gate. It predicts, at every corner and IBIAS x 0.9,
1.0 and 1.1:

- the excess, (I1 t_rst + 0.1 I1 tedge) / C, the share covering the I1/I2 difference;
- the slew, C times the excess over the reset current;
- tau = C (1/gm + R_on), with gm from the diode's table at the reset current and R_on from the
  square law fitted at the switch's strongest tabled inversion (gm/ID = 4);
- the memory exp(-(t_rst - slew) / tau), the slower of VOP and VOM,

and fails where the memory exceeds rampgen.reset_memory_max = 1e-6 (naming rampgen.reset_ua). The
ramp bench prints reset_tau_ns and reset_memory_ppm for ramp 1's reset: each node's excess is read
against its level where RST starts to fall, tau from the time between 30 % and 3 % of it, and the
memory as that exponential carried on to the reset's end, since 1e-6 of the excess lies below the
simulator's tolerance. Below about 3 % each diode's level follows the charge pump's current into
it, which settles after DIR switches with about 200 ns; that repeats each period and is not a
memory of the last. The project row reset_memory holds the bench's figure to 1 ppm at every corner,
and the seir bench's settling row checks that nothing carries over from period to period.

Predicted against the ramp bench on the schematic at IBIAS nominal (`cargo test --release --locked
--test ramp_predicted -- --nocapture` at commit ec305d0, ngspice-45), each cell predicted /
simulated; the predicted slew is 41.7 ns at every corner:

| corner | tau (ns) | memory |
|---|---|---|
| tt | 20.9 / 22.7 | 2.86e-10 / 2.24e-10 |
| ss_wcs_lo | 25.2 / 28.4 | 1.25e-8 / 1.86e-8 |
| ff_bcs_hi | 17.5 / 18.2 | 4.46e-12 / 1.17e-12 |
| sf_wcs_hi | 21.8 / 22.8 | 7.42e-10 / 2.55e-10 |
| fs_bcs_lo | 20.1 / 22.6 | 1.26e-10 / 2.08e-10 |
| ss_wcs_lo_rwcs | 25.2 / 28.4 | 1.25e-8 / 1.86e-8 |
| sf_wcs_hi_rwcs | 21.8 / 22.8 | 7.42e-10 / 2.55e-10 |
| ff_bcs_hi_rbcs | 17.5 / 18.2 | 4.46e-12 / 1.04e-12 |
| fs_bcs_lo_rbcs | 20.1 / 22.6 | 1.26e-10 / 2.08e-10 |
| fs_bcs_lo_rwcs | 20.1 / 22.6 | 1.26e-10 / 2.07e-10 |

The test holds the predicted tau within x1.5 of the bench's at every corner. The largest predicted
memory, at ss_wcs_lo with IBIAS x 0.9, is 3.2e-8 (`azuslope build` at 76fdc91). The two diodes and their feeds
add 48 uA to the supply current at IBIAS nominal. With reset switches of 20 and 10 um the switches'
charge at RST's fall moved VRAMP's ends down by about 10 mV, outside the prediction's 30 mV band at
the fs corners, so they are 10 and 5 um. VL fell from 0.889 to 0.688 V at tt; every ramp row holds at every corner
(`signoff run signoff/rampgen.toml` at 4d93dea, verdict PASS), but slope_mismatch at tt on the
schematic rose from 0.070 to 0.137 % (the design run of `draw_cases`, before and after), against
its 1 % limit. That rise has not been traced; a lower VL leaves I2's cascode less headroom at the
bottom of VOM's excursion and is the first suspect. With the string on its diode and g = 0.4 it is
0.129 % (the design run of `draw_cases` at ec305d0), and on the extracted block at most 0.092 %
at every corner (signoff run at 76fdc91, docs/rampgen.md).

## Predicted and simulated

`azuslope build` judges the predicted swing, VRAMP's ends, the OTA's input common mode and VRAMP's
measurement windows at every corner, the resistor crossings included, at IBIAS x 0.9, 1.0 and 1.1
(the windows at nominal IBIAS only), and fails on a negative margin. The least margins it printed at
commit 76fdc91 are listed below. The range ends keep ota.range_margin_v = 0.05 V; the windows keep
none.

| constraint | predicted | limit | where |
|---|---|---|---|
| swing | 2.258 V | 2.0 V | ss_wcs_lo, IBIAS x 0.9 |
| VDD - top of VRAMP | 0.730 V | 0.2 + 0.05 V | fs_bcs_lo_rwcs, IBIAS x 1.1 |
| bottom of VRAMP | 0.777 V | 0.25 + 0.05 V | ff_bcs_hi_rbcs, IBIAS x 0.9 |
| OTA input cm, least | 0.810 V | 0.45 + 0.05 V | ff_bcs_hi_rbcs, IBIAS x 0.9 |
| OTA input cm, greatest | 1.389 V | 1.7 - 0.05 V | fs_bcs_lo_rwcs, IBIAS x 1.1 |
| bottom of the windows | 0.856 V | 0.7 V | ff_bcs_hi_rbcs |
| VDD - top of the windows | 0.941 V | 0.5 V | fs_bcs_lo_rwcs |

Predicted against the ramp bench on the schematic at IBIAS nominal, each cell predicted / simulated
(`cargo test --release --locked --test ramp_predicted -- --nocapture` at commit ec305d0, ngspice-45).
The offset is predicted at the trim code that the bench's search chose; at ss_wcs_lo_rwcs and
sf_wcs_hi_rwcs the search chose code 1 where the prediction chose code 0, those corners' offsets
lying near the middle of the two.

| corner | swing_v | offset_pct | vramp_min_v | vramp_max_v | ota_cm_v least | ota_cm_v greatest |
|---|---|---|---|---|---|---|
| tt | 2.759 / 2.718 | 0.501 / 0.503 | 0.872 / 0.848 | 1.976 / 1.961 | 0.905 / 0.900 | 1.279 / 1.281 |
| ss_wcs_lo | 2.509 / 2.469 | 0.495 / 0.482 | 0.921 / 0.897 | 1.925 / 1.909 | 0.951 / 0.945 | 1.292 / 1.290 |
| ff_bcs_hi | 3.064 / 3.024 | 0.496 / 0.506 | 0.820 / 0.798 | 2.046 / 2.033 | 0.857 / 0.853 | 1.273 / 1.277 |
| sf_wcs_hi | 2.509 / 2.475 | 0.495 / 0.500 | 0.898 / 0.876 | 1.902 / 1.891 | 0.928 / 0.923 | 1.268 / 1.271 |
| fs_bcs_lo | 3.064 / 3.016 | 0.496 / 0.502 | 0.845 / 0.819 | 2.070 / 2.051 | 0.881 / 0.876 | 1.297 / 1.297 |
| ss_wcs_lo_rwcs | 2.509 / 2.469 | 0.531 / 0.519 | 0.942 / 0.916 | 1.945 / 1.930 | 0.972 / 0.965 | 1.312 / 1.311 |
| sf_wcs_hi_rwcs | 2.509 / 2.475 | 0.531 / 0.527 | 0.918 / 0.895 | 1.922 / 1.913 | 0.948 / 0.943 | 1.288 / 1.292 |
| ff_bcs_hi_rbcs | 3.064 / 3.024 | 0.502 / 0.514 | 0.800 / 0.778 | 2.026 / 2.012 | 0.837 / 0.832 | 1.252 / 1.257 |
| fs_bcs_lo_rbcs | 3.064 / 3.016 | 0.502 / 0.502 | 0.825 / 0.799 | 2.050 / 2.030 | 0.861 / 0.856 | 1.277 / 1.277 |
| fs_bcs_lo_rwcs | 3.064 / 3.016 | 0.483 / 0.479 | 0.865 / 0.838 | 2.091 / 2.072 | 0.902 / 0.897 | 1.317 / 1.318 |

## Layout

Every hv MOS of rampgen and of its OTA sits in one NMOS row and one PMOS row, facing each other
across a channel of Metal4 tracks, one per net. Each terminal reaches its track through a Metal3
riser. The mirror devices of each polarity are placed side by side with a dummy at each end (MND1,
MND2, MPD1, MPD2, tied to their rail in Metal1). The integrating plates lie below the rows as a
common centroid, CP1 CM1 CM2 CP2, and CIN, CF and the OTA's Miller cap above them. Every plate
reaches the channel by a Metal5 wire. The offset string stands upright beside the rows, its 12
fine segments in line with the coarse ones, and each trim tap reaches its track from its own level
below the fine segments. The last segment's free end lands on a Metal1 bar under the lowest segment
ends, the foot, which reaches SFOOT's track beside T0; the diode MNF sits in the NMOS row. The trim tree's switches sit in the NMOS row. The rows' tap strips tie
the substrate and the PMOS well. No guard ring is drawn. The kit's DRC deck that signoff runs is
clean without one, and the mirrors are matched by placement and dummies rather than by isolation.
The tap strips are also what keeps LU.b: `make rules` on the build of 3ed5886 puts the farthest N+
point of rampgen 9.175 um from a substrate tie (4.705 um in the OTA), against 20 um. The datasheet
lists it with the wide-line spaces.

`azuslope build` prints the area by part (bounding boxes of each part, commit 76fdc91):

| part | um2 | share |
|---|---|---|
| MOS rows (the OTA's among them) and channel | 9789.8 | 32.9 % |
| integrating caps CP1 CM1 CM2 CP2 | 7756.8 | 26.1 % |
| CIN, CF and the OTA's CC | 6738.4 | 22.7 % |
| offset string | 562.8 | 1.9 % |
| between the parts | 4879.7 | 16.4 % |
| rampgen, 211.32 x 140.68 um | 29727.4 | 100 % |

The trim added 20 devices to the NMOS row (three inverters and 14 switches) and 5800 um2 in all.

## Signoff on the schematic

Kept for comparison with the extracted figures of docs/rampgen.md. This run is of the design
before the trim (g = 0.7, Vtap 0.42 V, one offset segment).

`signoff run signoff/rampgen.toml` at commit ead33d6 (verdict OPEN), worst value of each row:

| row | worst | where | limit |
|---|---|---|---|
| slope_mismatch | 0.175 % | sf_wcs_hi | <= 1.0 % |
| ramp_deviation | 0.074 % FS | sf_wcs_hi | <= 2.0 % FS |
| offset | 0.458 to 0.561 % FS | ss_wcs_lo | 0.4 to 0.6 % FS |
| offset_mc | 0.491 to 0.522 % FS | tt, 40 samples | 0.4 to 0.6 % FS |
| swing | 2.390 V | ss_wcs_lo | >= 2.0 V |
| swing_ibias_lo | 2.153 V | ss_wcs_lo, IBIAS x 0.9 | >= 2.0 V |
| ramp_deviation_ibias_lo, _hi | 0.077 %, 0.072 % FS | sf_wcs_hi | <= 2.0 % FS |
| vramp_headroom | 0.319 V | fs_bcs_lo, IBIAS x 1.1 | >= 0.2 V |
| vramp_floor | 0.318 V | fs_bcs_lo, IBIAS x 0.9 | >= 0.25 V |
| ota_input_cm | 0.381 to 1.142 V | ss_wcs_lo, IBIAS x 0.9 (least) | 0.25 to 1.55 V |
| supply_current (stretch) | 65.2 uA | ff_bcs_hi | <= 150 uA |
