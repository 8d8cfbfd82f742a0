# SEIR estimator

The self-test measures a column ADC with two cheap ramps that differ by a constant offset. SEIR
(stimulus error identification and removal, "Cost Effective Signal Generators for ADC BIST",
Section II.A) recovers the converter's transition levels without a linear ramp. azuslope's
estimator lives in src/seir and runs on behavioural converter models and on sampled ramps.

## Method

Time is normalised to the sampling window, t in [0, 1]. Ramp 1 is modelled as a linear part plus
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

## On the ramps of the extracted block

The seir bench simulates the extracted block for twelve and a half periods, ramp 1 being the
falling-Vd edge of the twelfth period (SEL low) and ramp 2 that of the thirteenth (SEL high), at
reltol 1e-5 and a 10 ns step. `azuslope seir tests/cases/seir/random_dnl_16bit_10lsb.toml --ramps
DIR` reads VRAMP over both windows, interpolates linearly between the simulator's points, and
gives the 16-bit model a full scale that both ramps cover with 8 LSB to spare at each end (an LSB
of 22 to 27 uV). The interpolation error, h^2/8 |v''| over the windows, is under 0.05 LSB at every
corner. Both ramps go through the model with 1 LSB of noise and 32 samples a code, and SEIR runs
with 30 basis functions. Beside it, a plain histogram test samples an ideal linear ramp of the same
full scale with the same noise.

`signoff run signoff/rampgen.toml` at commit 0ab3d6a (signoff 1.6c, verdict PASS), extracted netlists:

| corner | inl_err_lsb | second estimate | histogram test alone | levels against the test | Delta (LSB) |
|---|---|---|---|---|---|
| tt | 7.86 | 8.08 | 0.68 | 14.2 | 349.8 |
| ss_wcs_lo | 8.54 | 8.83 | 0.68 | 16.3 | 383.4 |
| ff_bcs_hi | 9.43 | 9.72 | 0.68 | 11.2 | 316.5 |
| sf_wcs_hi | 11.33 | 11.69 | 0.68 | 20.7 | 384.0 |
| fs_bcs_lo | 5.09 | 5.40 | 0.68 | 9.1 | 315.7 |

The stretch row seir_inl_error (at most 0.7 LSB, the paper's 0.65 LSB) is missed by a factor of 7
to 16. The estimator is not the cause: on synthetic ramps with a constant offset it meets the
paper's figure (above). SEIR reads the ramp's bend through the offset, so the offset must stay
constant over the window to about Delta x 8 x 0.7 / span, some 0.03 LSB (0.7 uV). On the schematic
at tt, the offset between a SEL-low and a SEL-high ramp changes by 0.36 LSB along the window and by
2.2 LSB in its first microsecond. The bench itself has not settled by ramp 1. Finding K3 of the
design review (Design review of the ramp generator plan, section "Review of the extracted block's
offset constancy and of the next release's plan") found the SEL-low ramps of periods 11 and 12 of
the seir bench differing by a trend of 0.19 LSB on the schematic at tt, and settled ramps (periods
36 and 37) giving 5.6 LSB there, so the bench's present figure is a partial cancellation. The
settled seir bench, a later change, takes settled ramps and measures that trend. What is known of
the offset's change:

- The tap node settles for about a microsecond after the reset, through the string's 200 kOhm,
  and the window opens 0.5 us after the reset ends. T0 and T1 settle differently. With Is five
  times larger (a string of a fifth of the resistance), the tap has settled before the window
  opens and that part vanishes (schematic experiment, not built).
- A slope difference of about 6e-6 between the two SEL states remains. It has not been traced.
  The OTA's gain moving with its input common mode, which SEL shifts by one segment, would give
  a slope change of this order ((1 + g)/A times a 1 % change of A) but is not shown.
- The reset levels VH and VL keep a memory of the previous period that decays by about 0.7 a
  period, so the bench settles eleven periods before ramp 1. With the ramp bench's timing (ramps in
  the second and third periods) the error is 69 LSB.

The two cross-checks hold at every corner: the second estimate agrees with inl_err_lsb within the
histogram test's own error (row seir_second_estimate, at most 1 LSB), and SEIR's levels stay within
40 LSB of the test's (row seir_levels), where a doubled offset would move them by about 170 LSB and a
reversed one by about 340 LSB (`cargo test --release --test seir_ramps`, on the schematic at tt).

## After the offset trim

The trim (docs/chargepump.md, Trim) put three switches and their junction capacitance between T1
and its tap, and the tap's settling after the reset then reached further into the window: SEIR's
error on the extracted ramps rose to 10 to 28 LSB. SEIR now takes both ramps from 15 % to 95 % of
each edge, after the tap has settled (the column converter's range is set in that part of the
ramp).

The history does not name the run that first gave the table below. Commit c3b5528 added it without
naming a run. Commit 963a563, 18 s later, generated docs/rampgen.md with the same seir rows from "the
signoff run of the trimmed block" (signoff 1.6c, verdict PASS, on cells/ota.spice sha256
66ac65bf91f25211dbff4c6587706f132716413e5b2f79b593f9b41eea0a76ec and cells/rampgen.spice sha256
32bf37b5d0650242e1c4ffe662a0386830d00406f52becd704ba04f5f663d512), and names no commit for it.
docs/rampgen.md as generated at commit 046755a from `signoff run signoff/rampgen.toml` at commit
3ed5886 (signoff 1.6c, verdict PASS, the same netlists) gives the same seir rows at every corner.
The figures are those of the extracted netlists at the ten corners of the configuration:

| corner | inl_err_lsb | second estimate gap | levels against the test |
|---|---|---|---|
| tt | 3.85 | 0.30 | 4.07 |
| ss_wcs_lo | 2.26 | 0.39 | 2.57 |
| ff_bcs_hi | 5.62 | 0.32 | 5.85 |
| sf_wcs_hi | 4.90 | 0.27 | 5.10 |
| fs_bcs_lo | 1.97 | 0.44 | 2.36 |
| ss_wcs_lo_rwcs | 2.27 | 0.33 | 2.60 |
| sf_wcs_hi_rwcs | 4.83 | 0.47 | 5.21 |
| ff_bcs_hi_rbcs | 5.87 | 0.33 | 6.06 |
| fs_bcs_lo_rbcs | 2.37 | 0.34 | 2.58 |
| fs_bcs_lo_rwcs | 2.02 | 0.46 | 2.36 |

The stretch row is still missed, by a factor of 3 to 8 against the paper's 0.65 LSB. On the
schematic at tt the same window gives 2.40 LSB (`cargo test --release --locked --test seir_ramps
-- --nocapture` at commit 7ff4a27), against 8.5 LSB from 5 % of the edge (given in the message of
commit 5dd2d73, which names no run).

## Solver

The seir bench solves with KLU since commit be081c6. With ngspice's default SPARSE 1.3, the first
pivot order at fs_bcs_lo_rwcs (trim code 3) filled the extracted block's matrix to 19090
non-zeroes against 8052 at code 2, and that corner's run took 580 s against about 200 s at the
others. The binding figures of the bench did not move, but SEIR's error did, by up to 1.4 LSB. The
table compares the clean-clone CI run at be081c6 (KLU) with `signoff run signoff/rampgen.toml` at
a2b34c4 (SPARSE), both on the same extracted netlists, each cell KLU / SPARSE:

| corner | inl_err_lsb | second estimate gap | levels against the test |
|---|---|---|---|
| tt | 3.83 / 3.85 | 0.31 / 0.30 | 4.06 / 4.07 |
| ss_wcs_lo | 2.56 / 2.26 | 0.37 / 0.39 | 2.85 / 2.57 |
| ff_bcs_hi | 5.62 / 5.62 | 0.33 / 0.32 | 5.86 / 5.85 |
| sf_wcs_hi | 4.89 / 4.90 | 0.32 / 0.27 | 5.15 / 5.10 |
| fs_bcs_lo | 2.18 / 1.97 | 0.44 / 0.44 | 2.55 / 2.36 |
| ss_wcs_lo_rwcs | 2.45 / 2.27 | 0.33 / 0.33 | 2.75 / 2.60 |
| sf_wcs_hi_rwcs | 4.82 / 4.83 | 0.47 / 0.47 | 5.20 / 5.21 |
| ff_bcs_hi_rbcs | 5.86 / 5.87 | 0.33 / 0.33 | 6.04 / 6.06 |
| fs_bcs_lo_rbcs | 3.76 / 2.37 | 0.35 / 0.34 | 4.01 / 2.58 |
| fs_bcs_lo_rwcs | 1.22 / 2.02 | 0.45 / 0.46 | 1.58 / 2.36 |

A change of solver within the same reltol therefore moves the figure by about 1 LSB at some corners,
so on these unsettled ramps it is not known to better than that. On the schematic at tt both give
2.40 LSB (seir_ramps). The ramp bench keeps SPARSE. With KLU its figures agreed with SPARSE to four
digits at tt, ss_wcs_lo and fs_bcs_lo_rwcs on the extracted block, but the draw case with a 1 mOhm
short across string segment XR20 then measured a first offset of 0.429 % FS instead of 0.497 % and
trimmed to code 4 (0.601 % FS), while the same short across XR67 gave 0.497 %.
