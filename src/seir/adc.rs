use rand::SeedableRng;
use rand::rngs::StdRng;
use rand_distr::{Distribution, StandardNormal};

/// The INL shapes of the column-ADC models.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Shape {
    /// One arch, sin(pi x)
    Bow,
    /// One period, sin(2 pi x)
    SCurve,
    /// Eight segments of a segmented converter: a jump up at each segment boundary, a slope down between
    Steps,
    /// The sum of random DNL drawn from a fixed seed
    RandomDnl { seed: u64 },
}

impl Shape {
    pub fn parse(name: &str, seed: Option<u64>) -> Result<Shape, String> {
        match (name, seed) {
            ("bow", _) => Ok(Shape::Bow),
            ("s_curve", _) => Ok(Shape::SCurve),
            ("steps", _) => Ok(Shape::Steps),
            ("random_dnl", Some(seed)) => Ok(Shape::RandomDnl { seed }),
            ("random_dnl", None) => Err("random_dnl needs a seed".into()),
            _ => Err(format!("unknown shape {name:?} (bow, s_curve, steps, random_dnl)")),
        }
    }

    pub fn name(&self) -> &'static str {
        match self {
            Shape::Bow => "bow",
            Shape::SCurve => "s_curve",
            Shape::Steps => "steps",
            Shape::RandomDnl { .. } => "random_dnl",
        }
    }
}

/// Unequal jumps at the seven inner boundaries of the segmented model (in units of the largest INL before scaling).
const STEP_JUMPS: [f64; 7] = [1.0, 0.6, 1.4, 0.8, 1.2, 0.7, 1.3];

/// A behavioural ADC of `bits` bits with known transition levels T_0 .. T_{N-2}, in LSB.
#[derive(Clone, Debug)]
pub struct AdcModel {
    pub bits: u32,
    pub transitions: Vec<f64>,
}

impl AdcModel {
    /// Transitions k + INL_k with INL of the given shape, zero at both ends and `inl_lsb` at its peak.
    pub fn new(bits: u32, shape: Shape, inl_lsb: f64) -> Result<AdcModel, String> {
        if !(3..=20).contains(&bits) {
            return Err(format!("bits = {bits}: from 3 to 20"));
        }
        if !(inl_lsb.is_finite() && inl_lsb >= 0.0) {
            return Err(format!("inl_lsb = {inl_lsb}: a finite figure of at least 0"));
        }
        let last = (1usize << bits) - 2;
        let x = |k: usize| k as f64 / last as f64;
        let raw: Vec<f64> = match shape {
            Shape::Bow => (0..=last).map(|k| (std::f64::consts::PI * x(k)).sin()).collect(),
            Shape::SCurve => (0..=last).map(|k| (2.0 * std::f64::consts::PI * x(k)).sin()).collect(),
            Shape::Steps => (0..=last).map(|k| STEP_JUMPS.iter().enumerate().filter(|(s, _)| x(k) * 8.0 >= (*s + 1) as f64).map(|(_, d)| d).sum()).collect(),
            Shape::RandomDnl { seed } => {
                let mut rng = StdRng::seed_from_u64(seed);
                let mut sum = 0.0;
                (0..=last)
                    .map(|k| {
                        if k > 0 {
                            let step: f64 = StandardNormal.sample(&mut rng);
                            sum += step;
                        }
                        sum
                    })
                    .collect()
            }
        };
        let shape_inl = inl_of(&raw.iter().enumerate().map(|(k, r)| k as f64 + r).collect::<Vec<_>>());
        let peak = shape_inl.iter().fold(0.0f64, |m, v| m.max(v.abs()));
        let scale = if peak > 0.0 { inl_lsb / peak } else { 0.0 };
        let transitions: Vec<f64> = shape_inl.iter().enumerate().map(|(k, v)| k as f64 + scale * v).collect();
        if let Some(k) = (1..transitions.len()).find(|&k| transitions[k] <= transitions[k - 1]) {
            return Err(format!(
                "{} bits, {} with {inl_lsb} LSB: code {} has DNL {:.3} LSB, a missing code",
                bits,
                shape.name(),
                k,
                transitions[k] - transitions[k - 1] - 1.0
            ));
        }
        Ok(AdcModel { bits, transitions })
    }

    /// The code for an input v in LSB: the number of transitions at or below v.
    pub fn code(&self, v: f64) -> usize {
        self.transitions.partition_point(|t| *t <= v)
    }

    pub fn inl(&self) -> Vec<f64> {
        inl_of(&self.transitions)
    }

    /// T_{N-2} - T_0
    pub fn full_scale(&self) -> f64 {
        self.transitions[self.transitions.len() - 1] - self.transitions[0]
    }
}

/// INL of each transition against the line through the end transitions, in LSB of that line (the
/// paper's eq. 0 and 1).
pub fn inl_of(transitions: &[f64]) -> Vec<f64> {
    let last = transitions.len() - 1;
    let (t0, tn) = (transitions[0], transitions[last]);
    let lsb = (tn - t0) / last as f64;
    transitions.iter().enumerate().map(|(i, t)| (t - (t0 + lsb * i as f64)) / lsb).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn inl_of_a_hand_made_four_code_converter() {
        // T = 0, 1.5, 2, 3: the end line has 1 LSB steps, so INL = 0, 0.5, 0, 0
        assert_eq!(inl_of(&[0.0, 1.5, 2.0, 3.0]), vec![0.0, 0.5, 0.0, 0.0]);
        // scaled and shifted by an offset and a gain, the INL stays
        let moved: Vec<f64> = [0.0, 1.5, 2.0, 3.0].iter().map(|t| 7.0 + 2.0 * t).collect();
        assert_eq!(inl_of(&moved), vec![0.0, 0.5, 0.0, 0.0]);
    }

    #[test]
    fn each_shape_peaks_at_its_inl_and_ends_at_zero() {
        for shape in [Shape::Bow, Shape::SCurve, Shape::Steps, Shape::RandomDnl { seed: 3 }] {
            let adc = AdcModel::new(10, shape, 2.5).unwrap();
            let inl = adc.inl();
            let peak = inl.iter().fold(0.0f64, |m, v| m.max(v.abs()));
            assert!((peak - 2.5).abs() < 1e-9, "{shape:?}: {peak}");
            assert!(inl[0].abs() < 1e-12 && inl[inl.len() - 1].abs() < 1e-9, "{shape:?}");
            assert_eq!(adc.transitions.len(), 1023);
        }
    }

    #[test]
    fn a_bow_peaks_mid_scale() {
        let adc = AdcModel::new(6, Shape::Bow, 0.5).unwrap();
        // 63 transitions, k = 31 sits at x = 1/2
        assert!((adc.inl()[31] - 0.5).abs() < 1e-12);
        assert!((adc.transitions[31] - 31.5).abs() < 1e-12);
    }

    #[test]
    fn code_counts_the_transitions_at_or_below() {
        let adc = AdcModel { bits: 2, transitions: vec![0.0, 1.5, 2.0] };
        assert_eq!([-0.1, 0.0, 1.4, 1.5, 1.99, 2.0, 9.0].map(|v| adc.code(v)), [0, 1, 1, 2, 2, 3, 3]);
    }

    #[test]
    fn an_inl_too_steep_for_the_resolution_is_a_missing_code() {
        // 5 bits: 10 LSB of S-curve over 30 codes falls by up to 10 x 2 pi / 30 = 2.1 LSB a code
        let err = AdcModel::new(5, Shape::SCurve, 10.0).unwrap_err();
        assert!(err.contains("missing code"), "{err}");
        assert!(AdcModel::new(2, Shape::Bow, 1.0).unwrap_err().contains("bits = 2"));
        assert!(AdcModel::new(8, Shape::Bow, f64::NAN).unwrap_err().contains("inl_lsb"));
    }
}
