use super::adc::inl_of;
use nalgebra::{DMatrix, DVector};

/// F_j(t) = sin(j pi t)
pub fn basis(j: usize, t: f64) -> f64 {
    (j as f64 * std::f64::consts::PI * t).sin()
}

/// SEIR's result: the ramp's coefficients a_1 .. a_M and the offset, both in units of the ramp's
/// linear span over the window, and the transition levels and INL that follow.
#[derive(Clone, Debug)]
pub struct Estimate {
    pub coefficients: Vec<f64>,
    pub delta: f64,
    pub transitions: Vec<f64>,
    pub inl: Vec<f64>,
    pub equations: usize,
}

/// Solves the paper's eq. 7 by least squares (SVD) for a_1 .. a_M and Delta, from the transition
/// times of ramp 1 and of ramp 2 = ramp 1 - Delta (None where a ramp did not cross), with the
/// ramp's linear part set to 1 over the window. Each T_k follows from eq. 5 (ramp 1), eq. 6
/// (ramp 2), or their mean where both crossed.
pub fn estimate(t1: &[Option<f64>], t2: &[Option<f64>], m: usize) -> Result<Estimate, String> {
    if t1.len() != t2.len() {
        return Err(format!("ramp 1 has {} transitions and ramp 2 has {}", t1.len(), t2.len()));
    }
    if t1.len() < 2 {
        return Err(format!("{} transitions: an INL needs at least 2", t1.len()));
    }
    if m == 0 {
        return Err("basis = 0: at least one basis function".into());
    }
    if let Some(k) = (0..t1.len()).find(|&k| t1[k].is_none() && t2[k].is_none()) {
        return Err(format!("neither ramp crosses the transition of code {k}"));
    }
    if let Some((k, t)) = t1.iter().chain(t2).enumerate().find_map(|(k, t)| t.filter(|t| !(t.is_finite() && (0.0..=1.0).contains(t))).map(|t| (k % t1.len(), t))) {
        return Err(format!("transition {k} at t = {t}: times lie in [0, 1]"));
    }
    let both: Vec<(f64, f64)> = t1.iter().zip(t2).filter_map(|(a, b)| Some(((*a)?, (*b)?))).collect();
    if both.len() < m + 1 {
        return Err(format!("{} equations (codes crossed by both ramps) for {} unknowns ({m} basis functions and Delta)", both.len(), m + 1));
    }
    let a = DMatrix::from_fn(both.len(), m + 1, |r, c| if c < m { basis(c + 1, both[r].0) - basis(c + 1, both[r].1) } else { 1.0 });
    let b = DVector::from_fn(both.len(), |r, _| both[r].1 - both[r].0);
    let svd = a.svd(true, true);
    let largest = svd.singular_values.max();
    let least = svd.singular_values.min();
    if !(least > 1e-10 * largest) {
        return Err(format!("the equations do not fix the {} unknowns: singular values {least:.3e} to {largest:.3e}", m + 1));
    }
    let x = svd.solve(&b, 0.0)?;
    let coefficients: Vec<f64> = x.iter().take(m).copied().collect();
    let delta = x[m];
    let transitions = levels(&coefficients, t1, t2, delta)?;
    let inl = inl_of(&transitions);
    Ok(Estimate { coefficients, delta, transitions, inl, equations: both.len() })
}

/// The transition levels T_k of eq. 5 (ramp 1), eq. 6 (ramp 2) or their mean where both crossed,
/// from the ramp's coefficients and the offset `delta`, in units of the ramp's linear span.
pub fn levels(coefficients: &[f64], t1: &[Option<f64>], t2: &[Option<f64>], delta: f64) -> Result<Vec<f64>, String> {
    let level = |t: f64| t + coefficients.iter().enumerate().map(|(j, a)| a * basis(j + 1, t)).sum::<f64>();
    t1.iter()
        .zip(t2)
        .enumerate()
        .map(|(k, pair)| match pair {
            (Some(a), Some(b)) => Ok(0.5 * (level(*a) + level(*b) - delta)),
            (Some(a), None) => Ok(level(*a)),
            (None, Some(b)) => Ok(level(*b) - delta),
            (None, None) => Err(format!("neither ramp crosses the transition of code {k}")),
        })
        .collect()
}

/// The largest |INL_est - INL_true| over all codes.
pub fn inl_error(estimated: &[f64], truth: &[f64]) -> Result<f64, String> {
    check_pair(estimated, truth)?;
    Ok(estimated.iter().zip(truth).map(|(e, t)| (e - t).abs()).fold(0.0, f64::max))
}

/// |max |INL_est| - max |INL_true||: how far the estimated INL figure is from the true one.
pub fn peak_error(estimated: &[f64], truth: &[f64]) -> Result<f64, String> {
    check_pair(estimated, truth)?;
    let peak = |v: &[f64]| v.iter().map(|x| x.abs()).fold(0.0, f64::max);
    Ok((peak(estimated) - peak(truth)).abs())
}

fn check_pair(estimated: &[f64], truth: &[f64]) -> Result<(), String> {
    if estimated.len() != truth.len() || estimated.is_empty() {
        return Err(format!("{} estimated against {} true INL values", estimated.len(), truth.len()));
    }
    if let Some(k) = estimated.iter().chain(truth).position(|v| !v.is_finite()) {
        return Err(format!("INL of code {} is not finite", k % estimated.len()));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn inl_error_takes_the_worst_code_in_either_order() {
        let truth = [0.0, 0.0, 0.0, 0.0];
        assert_eq!(inl_error(&[0.0, 0.3, -0.7, 0.0], &truth).unwrap(), 0.7);
        assert_eq!(inl_error(&[0.0, -0.7, 0.3, 0.0], &truth).unwrap(), 0.7);
        // the error is taken code by code, not from the peaks
        assert_eq!(inl_error(&[0.0, 1.0, -1.0, 0.0], &[0.0, -1.0, 1.0, 0.0]).unwrap(), 2.0);
    }

    #[test]
    fn peak_error_compares_the_peaks_in_either_order() {
        // estimated peak 2.5 (at the first inner code), true peak 3.0 (at the last): 0.5
        assert_eq!(peak_error(&[0.0, -2.5, 1.0, 0.0], &[0.0, 1.0, 3.0, 0.0]).unwrap(), 0.5);
        assert_eq!(peak_error(&[0.0, 1.0, -2.5, 0.0], &[0.0, 3.0, 1.0, 0.0]).unwrap(), 0.5);
        // an estimate above the truth counts the same as one below it
        assert_eq!(peak_error(&[0.0, 3.0, 1.0, 0.0], &[0.0, -2.5, 1.0, 0.0]).unwrap(), 0.5);
    }

    #[test]
    fn metrics_refuse_unequal_empty_or_non_finite_inputs() {
        assert!(inl_error(&[0.0, 1.0], &[0.0]).is_err());
        assert!(peak_error(&[], &[]).is_err());
        assert!(inl_error(&[0.0, f64::NAN], &[0.0, 0.0]).unwrap_err().contains("code 1"));
        assert!(peak_error(&[0.0, 0.0], &[f64::INFINITY, 0.0]).unwrap_err().contains("code 0"));
    }

    #[test]
    fn fewer_equations_than_unknowns_fail() {
        let t1: Vec<Option<f64>> = (1..=5).map(|k| Some(k as f64 / 7.0)).collect();
        let t2: Vec<Option<f64>> = (1..=5).map(|k| Some(k as f64 / 7.0 + 0.05)).collect();
        let err = estimate(&t1, &t2, 5).unwrap_err();
        assert!(err.contains("5 equations") && err.contains("6 unknowns"), "{err}");
        assert!(estimate(&t1, &t2, 4).is_ok());
    }

    #[test]
    fn a_transition_neither_ramp_crosses_fails_with_its_code() {
        let mut t1: Vec<Option<f64>> = (1..=9).map(|k| Some(k as f64 / 10.0)).collect();
        let mut t2: Vec<Option<f64>> = (1..=9).map(|k| Some(k as f64 / 10.0 + 0.05)).collect();
        t1[8] = None;
        t2[8] = None;
        assert_eq!(estimate(&t1, &t2, 2).unwrap_err(), "neither ramp crosses the transition of code 8");
        t1[8] = Some(0.9);
        t2[3] = Some(1.5);
        assert_eq!(estimate(&t1, &t2, 2).unwrap_err(), "transition 3 at t = 1.5: times lie in [0, 1]");
    }
}
