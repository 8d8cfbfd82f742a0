use super::adc::AdcModel;
use rand::rngs::StdRng;
use rand_distr::{Distribution, StandardNormal};

/// The shape of a ramp over its window, t in [0, 1], normalised to 0 at t = 0 and 1 at t = 1.
#[derive(Clone, Debug, PartialEq)]
pub enum RampShape {
    /// t + sum c_j sin(j pi t): a nonlinearity that lies in the estimator's basis
    Sine { terms: Vec<(u32, f64)> },
    /// (1 - exp(-t/tau)) / (1 - exp(-1/tau)): a source with finite output resistance charging a cap
    Exponential { tau: f64 },
}

impl RampShape {
    pub fn unit(&self, t: f64) -> f64 {
        match self {
            RampShape::Sine { terms } => t + terms.iter().map(|(j, c)| c * (*j as f64 * std::f64::consts::PI * t).sin()).sum::<f64>(),
            RampShape::Exponential { tau } => (1.0 - (-t / tau).exp()) / (1.0 - (-1.0 / tau).exp()),
        }
    }

    /// The exponential whose largest distance from its end-point line is `pct` % of its span.
    pub fn exponential(pct: f64) -> Result<RampShape, String> {
        if !(pct > 0.0 && pct < 20.0) {
            return Err(format!("nonlinearity_pct = {pct}: above 0 and under 20 for an exponential ramp"));
        }
        // the deviation falls as tau grows: bisect on log(tau)
        let (mut lo, mut hi) = (-3.0f64, 8.0f64);
        for _ in 0..200 {
            let mid = 0.5 * (lo + hi);
            if exponential_deviation(mid.exp()) > pct / 100.0 {
                lo = mid;
            } else {
                hi = mid;
            }
        }
        Ok(RampShape::Exponential { tau: (0.5 * (lo + hi)).exp() })
    }

    /// The largest distance from the end-point line, in % of the span, over 10001 points.
    pub fn nonlinearity_pct(&self) -> f64 {
        (0..=10000).map(|i| i as f64 / 10000.0).map(|t| (self.unit(t) - t).abs()).fold(0.0, f64::max) * 100.0
    }
}

/// Largest distance of the normalised exponential from its end-point line: the slope is 1 at
/// t = -tau ln(tau (1 - exp(-1/tau))).
fn exponential_deviation(tau: f64) -> f64 {
    let norm = 1.0 - (-1.0 / tau).exp();
    let t = (-tau * (tau * norm).ln()).clamp(0.0, 1.0);
    (1.0 - (-t / tau).exp()) / norm - t
}

/// Two ramps over one window: V1(t) = start + span unit(t) and V2(t) = V1(t) - delta, in LSB.
#[derive(Clone, Debug)]
pub struct RampPair {
    pub shape: RampShape,
    pub start: f64,
    pub span: f64,
    pub delta: f64,
}

impl RampPair {
    /// A pair for `adc` whose offset is `offset_pct` % of its full scale, both ramps starting
    /// `margin_lsb` below T_0 and ending as far above T_{N-2}.
    pub fn for_adc(adc: &AdcModel, shape: RampShape, offset_pct: f64, margin_lsb: f64) -> Result<RampPair, String> {
        let delta = offset_pct / 100.0 * adc.full_scale();
        let start = adc.transitions[0] - margin_lsb;
        let end = adc.transitions[adc.transitions.len() - 1] + delta + margin_lsb;
        let pair = RampPair { shape, start, span: end - start, delta };
        pair.check_rising()?;
        Ok(pair)
    }

    fn check_rising(&self) -> Result<(), String> {
        let step = 1e-4;
        let mut previous = self.shape.unit(0.0);
        for i in 1..=10000 {
            let now = self.shape.unit(i as f64 * step);
            if now <= previous {
                return Err(format!("the ramp falls at t = {:.4}: its terms are too large for a monotonic ramp", i as f64 * step));
            }
            previous = now;
        }
        Ok(())
    }

    pub fn v1(&self, t: f64) -> f64 {
        self.start + self.span * self.shape.unit(t)
    }

    pub fn v2(&self, t: f64) -> f64 {
        self.v1(t) - self.delta
    }
}

/// Codes of `samples` points of v at t = (s + 1/2) / samples, each with Gaussian noise of
/// `noise_lsb`, counted per code.
pub fn histogram(adc: &AdcModel, v: impl Fn(f64) -> f64, samples: usize, noise_lsb: f64, rng: &mut StdRng) -> Vec<u64> {
    let mut counts = vec![0u64; adc.transitions.len() + 1];
    for s in 0..samples {
        let t = (s as f64 + 0.5) / samples as f64;
        let noise: f64 = StandardNormal.sample(rng);
        counts[adc.code(v(t) + noise_lsb * noise)] += 1;
    }
    counts
}

/// Transition times from a histogram: t_k is the share of samples with a code at most k. A
/// transition with no sample on one side was never crossed (None).
pub fn transition_times(counts: &[u64]) -> Vec<Option<f64>> {
    let total: u64 = counts.iter().sum();
    let mut below = 0;
    counts[..counts.len() - 1]
        .iter()
        .map(|c| {
            below += c;
            (below > 0 && below < total).then(|| below as f64 / total as f64)
        })
        .collect()
}

/// The time at which a rising ramp v crosses `level`, within 1e-15, or None outside the window.
pub fn crossing(v: impl Fn(f64) -> f64, level: f64) -> Option<f64> {
    if !(v(0.0) < level && v(1.0) > level) {
        return None;
    }
    let (mut lo, mut hi) = (0.0, 1.0);
    while hi - lo > 1e-15 {
        let mid = 0.5 * (lo + hi);
        if v(mid) < level {
            lo = mid;
        } else {
            hi = mid;
        }
    }
    Some(0.5 * (lo + hi))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::seir::adc::Shape;
    use rand::SeedableRng;

    #[test]
    fn exponential_meets_its_nonlinearity() {
        for pct in [0.2, 1.3, 5.0] {
            let shape = RampShape::exponential(pct).unwrap();
            assert!((shape.nonlinearity_pct() - pct).abs() < 1e-3 * pct, "{pct}: {}", shape.nonlinearity_pct());
        }
        assert!(RampShape::exponential(0.0).is_err());
        assert!(RampShape::exponential(25.0).is_err());
    }

    #[test]
    fn a_sine_term_peaks_at_its_amplitude() {
        // t + 0.013 sin(pi t) is 1.3 % of its span off its end-point line at t = 1/2
        let shape = RampShape::Sine { terms: vec![(1, 0.013)] };
        assert!((shape.nonlinearity_pct() - 1.3).abs() < 1e-9);
    }

    #[test]
    fn a_falling_ramp_is_refused() {
        let adc = AdcModel::new(6, Shape::Bow, 0.5).unwrap();
        let err = RampPair::for_adc(&adc, RampShape::Sine { terms: vec![(1, 0.5)] }, 1.0, 2.0).unwrap_err();
        assert!(err.contains("falls"), "{err}");
    }

    #[test]
    fn transition_times_of_a_hand_made_histogram() {
        // 10 samples: codes 0, 0, 1, 1, 1, 2, 3, 3, 3, 3
        let times = transition_times(&[2, 3, 1, 4]);
        assert_eq!(times, vec![Some(0.2), Some(0.5), Some(0.6)]);
        // nothing below code 1's transition or above it: never crossed
        assert_eq!(transition_times(&[0, 5, 0]), vec![None, None]);
    }

    #[test]
    fn noiseless_sampling_finds_each_transition_within_half_a_sample() {
        let adc = AdcModel::new(6, Shape::Bow, 0.5).unwrap();
        let pair = RampPair::for_adc(&adc, RampShape::Sine { terms: vec![(1, 0.01)] }, 2.0, 2.0).unwrap();
        let samples = 64 * 100;
        let mut rng = StdRng::seed_from_u64(1);
        let times = transition_times(&histogram(&adc, |t| pair.v1(t), samples, 0.0, &mut rng));
        for (k, t) in times.iter().enumerate() {
            let exact = crossing(|t| pair.v1(t), adc.transitions[k]).unwrap();
            assert!((t.unwrap() - exact).abs() <= 0.5 / samples as f64 + 1e-12, "{k}");
        }
    }
}
