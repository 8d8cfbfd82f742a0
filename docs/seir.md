# SEIR on the ramp generator

## The ramp pair

Every column converter is tested with two ramps of the one ramp generator. Ramp 1 is VRAMP's
falling-Vd edge with SEL low, referred to the tap T0; ramp 2 is the same edge with SEL high,
referred to T1, which the trim connects 8 to 12 fine segments lower on the offset string. The two
differ by Delta = (8 + code)/10 Is R_u, about 0.5 % of full scale (docs/chargepump.md, Circuit and
Trim). SEIR (stimulus error identification and removal, "Cost Effective Signal Generators for ADC
BIST", Section II.A) recovers the converter's transition levels from the two ramps without either
being linear, provided that Delta is constant over the window. It reads the ramp's bend through the
offset, so a change of the offset across the window is read as a bend: for the 0.7 LSB of the
stretch row seir_inl_error, the offset must stay constant to about Delta x 8 x 0.7 / span, some 0.03
LSB of the 16-bit model (0.7 uV).

## Figures on the extracted block

The seir bench simulates the extracted block for twelve and a half periods at reltol 1e-5 with a
10 ns step, solved with ngspice's SPARSE 1.3. Ramp 1 is the falling-Vd edge of the twelfth period and ramp 2 that
of the thirteenth, each taken from 15 % to 95 % of the edge, after the tap has settled from the
reset. `azuslope seir tests/cases/seir/random_dnl_16bit_10lsb.toml --ramps DIR` interpolates VRAMP
linearly between the simulator's points and gives the 16-bit model a full scale that both ramps
cover with 8 LSB to spare at each end; it prints the interpolation error (h^2/8 |v''|) beside the
figures. It also prints two trends, each the change across the window of the least-squares line
through a difference of VRAMP taken at equal time from each edge's start, in LSB of the 16-bit
model: the settling trend (settling_trend_lsb, ramp 1 minus the SEL-low edge before it, printed as
a magnitude and held to 0.02 LSB at every corner by row seir_settling) and the offset trend
(offset_trend_lsb, ramp 1 minus ramp 2, positive when the difference grows).
Both ramps go through the model with 1 LSB of noise and 32 samples a code, and SEIR runs
with 30 basis functions. Beside it, a plain histogram test samples an ideal linear ramp of the same
full scale with the same noise.

`signoff run signoff/rampgen.toml` at commit 76fdc91 (signoff 1.6c, verdict PASS), on the extracted
netlists, in LSB; the offset trend is read from each run's post.log, since no row holds it:

| corner | inl_err_lsb | settling trend | offset trend | second estimate gap | levels against the test |
|---|---|---|---|---|---|
| tt | 1.16 | 0.0000 | +0.032 | 0.31 | 1.34 |
| ss_wcs_lo | 1.38 | 0.0000 | +0.034 | 0.31 | 1.55 |
| ff_bcs_hi | 1.22 | 0.0000 | +0.033 | 0.40 | 1.44 |
| sf_wcs_hi | 1.18 | 0.0000 | +0.031 | 0.35 | 1.40 |
| fs_bcs_lo | 1.11 | 0.0001 | +0.033 | 0.40 | 1.42 |
| ss_wcs_lo_rwcs | 1.17 | 0.0000 | +0.034 | 0.37 | 1.47 |
| sf_wcs_hi_rwcs | 1.07 | 0.0000 | +0.032 | 0.40 | 1.34 |
| ff_bcs_hi_rbcs | 1.20 | 0.0000 | +0.034 | 0.44 | 1.45 |
| fs_bcs_lo_rbcs | 1.22 | 0.0000 | +0.034 | 0.37 | 1.39 |
| fs_bcs_lo_rwcs | 1.21 | 0.0000 | +0.032 | 0.38 | 1.47 |

The ramps have settled: the settling trend is at most 0.0001 LSB against the row's 0.02 LSB. The
stretch row seir_inl_error (at most 0.7 LSB, the paper's 0.65 LSB) is missed at every corner, with
1.07 to 1.38 LSB; after three attempts it stays open in signoff/pending as azuslope:seir:extracted,
out of reach (Offset constancy below). What remains is the offset trend, +0.031 to +0.034 LSB at
every corner, about three times the 0.01 LSB at which the figure would meet 0.7 LSB (ideal ramps
give 0.47 LSB, and the error grew by about 23 LSB per LSB of trend over the attempts). The two
cross-checks hold: the second estimate agrees with inl_err_lsb within the histogram test's own error
(row seir_second_estimate, at most 1 LSB), and SEIR's levels stay within 40 LSB of the test's (row
seir_levels), where a doubled offset would move them by about 170 LSB and a reversed one by about
340 LSB (`cargo test --release --test seir_ramps`, on the schematic at tt).

The bench solves with SPARSE, as the ramp bench does. It solved with KLU from be081c6 on, since
SPARSE's first pivot order at fs_bcs_lo_rwcs once filled the matrix to 19090 non-zeroes and made
that run 580 s; on the extracted block with the string on its diode KLU stopped 7 of the 10 corners
at a DIR edge (timestep too small, signoff run at 4325fcb), where SPARSE runs through (one run at tt
took 358 s to the end, a study copy of that run's deck). With KLU, a draw case with a 1 mOhm short
across a string segment once measured an offset of 0.429 % FS instead of 0.497 %.

## Offset constancy

The findings K1 to K3 of the design review (Design review of the ramp generator plan, section
"Review of the extracted block's offset constancy and of the next release's plan") traced the error
of the first design with study decks of their own on the schematic at tt:

- The simulator is not the limit: an ideal ramp pair through the same bench and post step gives
  0.47 LSB, at reltol 1e-5 to 1e-7, against the block's 2.45 LSB.
- The OTA's error voltage moves with VRAMP's level, and SEL shifts that level by Delta, so the
  offset drifts across the window. With an ideal gain of 1e6 in place of the OTA the error falls to
  0.54 LSB.
- The reset did not finish. VOP was reset to VH, a diode node fed by 1 uA, and still fell by
  0.2 V/us at the end of the 0.5 us reset; each period kept 0.77 of the last.
- The bench's ramps were therefore not settled: SEL-low periods 11 and 12 differed by a trend of
  0.19 LSB, and settled ramps (periods 36 and 37) gave 5.6 LSB at tt. The figures of the first
  design were a partial cancellation of the two trends.

One line for each attempt, each from a named run (SEIR error, area and supply current as the rows
seir_inl_error, area and supply_current give them; the supply current's range over the ten
corners). Attempts 1 and 3 are signoff runs on the extracted netlists; attempt 2 was recorded on
the schematic with study decks outside the project, since its string was edited in the study's netlist:

| attempt | what changed | seir_inl_error (LSB), tt / ss_wcs_lo / ff_bcs_hi / sf_wcs_hi / fs_bcs_lo / ss_wcs_lo_rwcs / sf_wcs_hi_rwcs / ff_bcs_hi_rbcs / fs_bcs_lo_rbcs / fs_bcs_lo_rwcs | settling trend (LSB) | offset trend (LSB) | area (um2) | supply current (uA) | run |
|---|---|---|---|---|---|---|---|
| before | reset levels from 1 uA diodes | 3.83 / 2.56 / 5.62 / 4.89 / 2.18 / 2.45 / 4.82 / 5.86 / 3.76 / 1.22 | not measured (0.19 at tt on the schematic, K3) | not measured | 27109 | 63.9 to 65.3 | clean-clone CI at be081c6 |
| 1, the reset | VH and VL diodes at 24 uA, gm/ID 15; reset switches 10 and 5 um; memory at most 1e-6 predicted, 0.001 to 0.075 ppm measured (row reset_memory) | 2.89 / 2.66 / 2.87 / 3.11 / 2.79 / 2.47 / 2.91 / 3.46 / 3.07 / 2.65 | 0.0000 to 0.0076 | +0.102 to +0.137 | 27908 | 113.8 to 118.8 | signoff run at 4d93dea |
| 2, the window and the OTA | Vtap 0.8 V, g = 0.55, Is 1 uA, the string on a diode; OTA sized for a predicted tilt of at most 0.02 LSB (first stage 0.75 um, sink 51.87 x 4 um) | 1.02 / 1.21 / 1.02 / 1.17 / 1.02 / 1.14 / 1.06 / 0.98 / 0.97 / 1.15 | 0.0000 to 0.0007 | +0.022 to +0.031 | 29813 (`azuslope build`, not drawn for a run) | not measured | study decks outside the project, on the schematic, with the built netlist's string cut after 17 segments onto a 0.5 x 1 um diode by a study script |
| 3, a narrower window | g = 0.8/2.0 pF = 0.4, Vtap 0.9 V; PMOS reference at 2 uA; seir bench on SPARSE | 1.16 / 1.38 / 1.22 / 1.18 / 1.11 / 1.17 / 1.07 / 1.20 / 1.22 / 1.21 | 0.0000 to 0.0001 | +0.031 to +0.034 | 29727 | 112.7 to 117.7 | signoff run at 76fdc91 |

Attempt 1 settled the bench and took the spread of the figure over the corners from 1.2 to 5.9 LSB
to 2.5 to 3.5 LSB, but it did not lower the error: with the reset finished, the offset's trend is
left alone. The offset of the tt run splits as VRAMP = TAP - g Vd + (1 + g)(INM - INP) + a
constant, each term taken as ramp 1 minus ramp 2 at equal time from each edge's start over the
window, with g = 0.667. A study deck outside the project (the seir bench at tt with TAP, INP, INM,
VOP and VOM written beside VRAMP, on the extracted netlist of the signoff run at 4d93dea) gave an
offset trend of +0.116 LSB, of which:

| term | trend (LSB) |
|---|---|
| TAP | +0.0025 |
| -g Vd | -0.0003 |
| (1 + g)(INM - INP), the OTA's error | +0.1075 |
| rest (g of the extracted caps against 0.667) | +0.0062 |

The OTA's error term carries 93 % of what remains, the next cause (design review, K1): an OTA whose
gain, and so whose error voltage, stays flat while SEL shifts VRAMP's level by Delta. The tap settles
for about a microsecond after the reset through the string's 200 kOhm; taking the ramps from 15 %
of the edge leaves that settling outside the window, and the TAP term's trend is 0.0025 LSB.

Attempt 2 answers that cause, and the design review's finding N3 (a gain that sags near either rail
cannot stay flat). VRAMP's window moves up and away from both rails: Vtap to 0.8 V and g to 0.55,
so that the window runs from about 0.85 V to 0.6 V below VDD at fs_bcs_lo. The sizing holds the
measurement windows between ota.window_min_v = 0.7 V and ota.window_headroom_v = 0.5 V below VDD at
nominal IBIAS at every corner, and it sizes the OTA for the offset's tilt: VRAMP = ideal - (1 + g)
E(VRAMP) with dE/dV = 1/A(V), so ramp 2, Delta lower, carries (1 + g) Delta/A(V) less error than
ramp 1, and the offset's trend across the window is -(1 + g) Delta times the slope of 1/A there
(`sizing::ota::offset_trend_lsb`, with A from the gain tables at VRAMP's level and the window from
the ramp generator's own prediction). The search holds that tilt to ota.offset_trend_lsb_max at every
corner. A first stage at 0.75 um and an output sink of 51.87 x 4 um meet 0.02 LSB; the sink at the
kit's shortest length still drops the gain to 62.0 to 62.5 dB (predicted), below the 66 dB of the
planted fault ota_output_short, so the fault stays caught, while more first-stage gain would lift
that figure one for one. Held to 0.01 LSB the search takes an 8 um sink and an OTA of 3857 um2,
and to 0.015 LSB a wider 4 um sink that puts the block at 32368 um2; both break the area row, so the
tilt is held to 0.02 LSB.

Raising the tap to 0.8 V on a string that stands on VSS put Vtap/Is, some 800 kOhm at Is = 1 uA,
behind the tap. CF's current at each edge's start then settles through it for microseconds into the
window, one segment differently for the two ramps: with the string to VSS the split gave a TAP term
of +0.131 LSB at tt (study deck on the schematic). The string now stands on an NMOS diode, MNF, that
carries Is (docs/chargepump.md), and the same study gave a TAP term of -0.0001 LSB.

Attempt 2 was recorded with study decks outside the project, on the schematic: the sized OTA, and
the ramp generator built at Vtap 0.8 V with its string cut after 17 segments onto a 0.5 x 1 um diode
by a study script. The
split at tt left the OTA's term at +0.0272 of +0.0278 LSB. The sizing had predicted +0.0135 LSB for
that term at tt. A map of the OTA's static error INM - INP, solved by ngspice operating points along
the VOUT and input common mode that the transient takes for each ramp (a study deck, reltol 1e-9),
gives +0.032 LSB. The rest of the term therefore comes from the input common mode: SEL moves INP by
Delta CF/(CF + CIN) as well, and the offset's change with the common mode, which the gain tables do
not hold, tilts across the window as the gain's change with the output level does. The tilt of the
output level's part grows with how far VRAMP travels over the gain's slope, so the next step narrows
the window.

Attempt 3: g = CIN/CF = 0.8/2.0 pF = 0.4 and Vtap 0.9 V. On the schematic at tt and ss_wcs_lo, with
the same OTA and the sized string, the OTA's term fell from +0.0294 to +0.0236 LSB and from +0.0233
to +0.0199 LSB against attempt 2's values, but the TAP term rose at ss_wcs_lo from +0.0077 to +0.0173
LSB, and seir_inl_error did not fall (tt 1.11 to 1.20 LSB, ss_wcs_lo 1.31 to 1.37 LSB, study decks
outside the project). The TAP term at the slow corners is a rise of about 0.15 uV of ramp 1 - ramp
2 in the middle of the window, not the settling at its start: 5 uA more into the diode, which cuts
the diode's 1/gm by about five (the 210 kOhm of segments above it stay), raised it to +0.0228 LSB. It is not traced.

Two changes came with attempt 3's layout. The PMOS reference had carried Is; at 1 uA the reset's
kick on PREF, which drives the gate of the 24 uA VL feed, settled so slowly on the extracted block
that the reset took 63 ns where the schematic's took 25 ns, and a period kept up to 1123 ppm of the
last (row reset_memory, at most 1 ppm). PREF's branch carries 2 uA again. And the bench solves with
SPARSE again: KLU stopped 7 of the 10 extracted corners at a DIR edge (timestep too small).

Attempt 3 leaves seir_inl_error at 1.07 to 1.38 LSB on the extracted block, against 2.47 to 3.46
LSB after attempt 1 and 0.97 to 1.21 LSB for attempt 2 on the schematic: the narrower window gained
nothing. Holding the tilt to 0.01 LSB, where the figure would meet its row, takes an OTA that the
area row does not leave room for (above). The next cause is named: the OTA's error term, through the
input common mode's path as much as through the output level's, and a TAP term at the slow corners
that is not traced.

The sizing's predicted tilt against the bench (the offset trend of the signoff run at 76fdc91, which
holds every term; the OTA's term alone from the study decks on the schematic), in LSB:

| corner | predicted (`azuslope build`) | bench, extracted, all terms | bench, schematic, the OTA's term |
|---|---|---|---|
| tt | +0.0117 | +0.032 | +0.0236 |
| ss_wcs_lo | +0.0078 | +0.034 | +0.0199 |
| ff_bcs_hi | +0.0156 | +0.033 | |
| sf_wcs_hi | +0.0136 | +0.031 | |
| fs_bcs_lo | +0.0080 | +0.033 | |
| ss_wcs_lo_rwcs | +0.0067 | +0.034 | |
| sf_wcs_hi_rwcs | +0.0124 | +0.032 | |
| ff_bcs_hi_rbcs | +0.0166 | +0.034 | |
| fs_bcs_lo_rbcs | +0.0090 | +0.034 | |
| fs_bcs_lo_rwcs | +0.0068 | +0.032 | |

The prediction has the sign, and the OTA's term within a factor of 2.0 at tt, but it misses the
factor of 2 that it is held to at ss_wcs_lo (2.6) and, against all terms, at every corner (2.0 to
5.1). It reads only the gain's change with VRAMP's level; the common mode's path (attempt 2 above)
is not in the gain tables. The miss is listed in docs/misses.md.

## Method

The estimator is src/seir; it runs on behavioural converter models and on sampled ramps. Time is
normalised to the sampling window, t in [0, 1]. Ramp 1 is modelled as a linear part plus
sum_j a_j F_j(t) with F_j(t) = sin(j pi t), j = 1..M, and ramp 2 as ramp 1 minus Delta. The sine
terms vanish at both ends of the window, so the linear part is ramp 1's rise over the window, and
we set it to 1. INL is invariant to offset and gain, so this scale costs nothing.

- Sampling. Each ramp is sampled at t = (s + 1/2)/K with Gaussian noise of a given sigma from a
  fixed seed, and each sample is converted by the model.
- Transition times. t_k is the share of a ramp's samples whose code is at most k. A transition
  with no sample on one side was never crossed.
- Least squares. For every code crossed by both ramps, eq. 7 gives
  t2_k - t1_k = sum_j a_j (F_j(t1_k) - F_j(t2_k)) + Delta. The M + 1 unknowns are found by SVD
  (nalgebra), never by normal equations. A rank-deficient system is refused.
- Levels and INL. T_k follows from eq. 5 with ramp 1 and from eq. 6 with ramp 2, and is their mean
  where both crossed. INL comes from eq. 0 and 1, against the line through T_0 and T_{N-2}.

Two figures are reported: the largest |INL_est - INL_true| over all codes (the paper's 0.65 LSB)
and |max |INL_est| - max |INL_true|| (the paper's 0.22 LSB).

The offset is small against the ramp, so the ramp's bend is read through differences of nearby
transition times. Noise in those times is magnified by about span / Delta in the coefficients. That
is why the error at 8 bits with 1 % offset (Delta = 2.5 LSB) is not much smaller than at 16 bits.

## Cases

tests/cases/seir holds the project's converter models, each with the ramp pair it is tested on and
the band it is held to (0.7 LSB for the largest INL error, 0.3 LSB for the peak error). Every case
is run on five fixed noise seeds: its own (`ramp.seed`, 20261223 in every case) and seeds 1 to 4.
Only the noise draw differs between the seeds. A case that misses its band on any seed stays in as a
listed miss: its file says why in `expect.miss` and names the seeds on which it misses in
`expect.miss_seeds`, and the test does not fail on it. A miss on a seed that is not listed fails the
test. A listed seed on which the case now meets its band is a stale miss, and it also fails the test
with a `stale miss:` line, because the output of a passing test is not shown and a stale listing
would otherwise go unseen.

Median and worst of each figure over the five seeds, from `cargo test --release --locked --test
seir every_case -- --nocapture` at commit 7ff4a27 (each figure of one seed is printed by `azuslope
seir CASE --seed N`):

| case | bits | INL (LSB) | max abs(INL_est - INL_true), median | worst | peak error, median | worst | state |
|---|---|---|---|---|---|---|---|
| bow_8bit_1lsb | 8 | 1 | 0.487 | 0.626 | 0.112 | 0.423 | listed miss on seed 2 |
| random_dnl_8bit_0p4lsb | 8 | 0.4 | 0.540 | 0.649 | 0.093 | 0.586 | listed miss on seed 2 |
| steps_8bit_2lsb | 8 | 2 | 0.442 | 0.522 | 0.136 | 0.442 | listed miss on seeds 3 and 4 |
| few_basis_8bit_1lsb | 8 | 1 | 0.754 | 0.925 | 0.194 | 0.752 | listed miss on every seed |
| random_dnl_12bit_1lsb | 12 | 1 | 0.421 | 0.489 | 0.239 | 0.347 | listed miss on seed 1 |
| s_curve_12bit_4lsb | 12 | 4 | 0.444 | 0.460 | 0.265 | 0.353 | listed miss on seed 2 |
| steps_12bit_10lsb | 12 | 10 | 0.390 | 0.550 | 0.086 | 0.215 | meets on every seed |
| random_dnl_16bit_10lsb | 16 | 10 | 0.539 | 0.698 | 0.100 | 0.130 | meets on every seed |
| bow_16bit_0p4lsb | 16 | 0.4 | 0.649 | 0.687 | 0.607 | 0.672 | listed miss on every seed |
| s_curve_16bit_2lsb | 16 | 2 | 0.789 | 0.876 | 0.656 | 0.846 | listed miss on every seed |

The listed misses, with the figures of each seed on which they miss (largest error / peak error, in
LSB):

- bow_8bit_1lsb: seed 2, 0.427 / 0.423.
- random_dnl_8bit_0p4lsb: seed 2, 0.649 / 0.586.
- steps_8bit_2lsb: seed 3, 0.450 / 0.376, and seed 4, 0.442 / 0.442.
- random_dnl_12bit_1lsb: seed 1, 0.372 / 0.347.
- s_curve_12bit_4lsb: seed 2, 0.444 / 0.353.
- few_basis_8bit_1lsb, two basis functions against a 5 % exponential ramp: 0.818 / 0.094 on its
  own seed, 0.549 / 0.465, 0.754 / 0.752, 0.734 / 0.155 and 0.925 / 0.194 on seeds 1 to 4.
- bow_16bit_0p4lsb, 16 samples a code, where noise lifts the estimated peak: 0.687 / 0.672 on its
  own seed, 0.670 / 0.587, 0.640 / 0.623, 0.649 / 0.509 and 0.640 / 0.607 on seeds 1 to 4.
- s_curve_16bit_2lsb, 16 samples a code, where noise lifts the estimated peak: 0.670 / 0.626 on
  its own seed, 0.825 / 0.656, 0.876 / 0.846, 0.725 / 0.464 and 0.789 / 0.693 on seeds 1 to 4.

Seven cases met their band on their own seed. On the four further seeds, five of them miss at least
once, all on the peak error. steps_12bit_10lsb and random_dnl_16bit_10lsb meet on every seed, the
latter with 0.698 LSB against the 0.7 LSB band at seed 1. The case file of random_dnl_16bit_10lsb
is also the one that the seir bench runs on the block's ramps.

`azuslope seir CASE` runs one case file on its own seed and prints its figures as `name = value`;
`--seed N` runs it on noise seed N instead. A case file is refused, with its file, key and value,
when its offset is below one LSB of the converter or above 50 % of its full scale, and a line that
is not TOML names the key whose value it holds.

## Comparison with the paper

`azuslope paper --time` runs the paper's setup of Section IV and its INL sweep. The paper does not
give its converter's INL shape or its sample count, so we use summed random DNL and 32 samples a
code per ramp. Output at commit d83d4cb, on one core while other jobs ran:

| INL true (LSB) | max abs(INL_est - INL_true) (LSB) | paper | abs(max abs(INL_est) - max abs(INL_true)) (LSB) | paper |
|---|---|---|---|---|
| 10 | 0.501 | 0.65 | 0.021 | 0.22 |
| 5 | 0.593 | below 0.7 | 0.028 | - |
| 2 | 0.524 | below 0.7 | 0.122 | - |
| 1 | 0.543 | below 0.7 | 0.226 | - |
| 0.4 | 0.540 | below 0.7 | 0.234 | - |

The 16-bit, 30-basis solve took 0.25 to 0.39 s, the sampling of both ramps 0.42 to 0.55 s. The
table is a comparison, not a pass mark.
