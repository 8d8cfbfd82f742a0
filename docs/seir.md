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
the band it is held to (0.7 LSB for the largest INL error, 0.3 LSB for the peak error). A case that
misses its band says why in `expect.miss` and stays in as a listed miss. Figures from `cargo test
--release --test seir -- --nocapture` (commit d83d4cb):

| case | bits | INL (LSB) | max abs(INL_est - INL_true) | peak error | state |
|---|---|---|---|---|---|
| bow_8bit_1lsb | 8 | 1 | 0.381 | 0.008 | meets |
| random_dnl_8bit_0p4lsb | 8 | 0.4 | 0.345 | 0.070 | meets |
| steps_8bit_2lsb | 8 | 2 | 0.366 | 0.097 | meets |
| few_basis_8bit_1lsb | 8 | 1 | 0.818 | 0.094 | listed miss: two basis functions against a 5 % exponential ramp |
| random_dnl_12bit_1lsb | 12 | 1 | 0.380 | 0.249 | meets |
| s_curve_12bit_4lsb | 12 | 4 | 0.354 | 0.265 | meets |
| steps_12bit_10lsb | 12 | 10 | 0.390 | 0.045 | meets |
| random_dnl_16bit_10lsb | 16 | 10 | 0.539 | 0.065 | meets |
| bow_16bit_0p4lsb | 16 | 0.4 | 0.687 | 0.672 | listed miss: 16 samples a code, noise lifts the estimated peak |
| s_curve_16bit_2lsb | 16 | 2 | 0.670 | 0.626 | listed miss: 16 samples a code, noise lifts the estimated peak |

`azuslope seir CASE` runs one case file and prints its figures as `name = value`.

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
