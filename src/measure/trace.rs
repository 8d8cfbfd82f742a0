/// A threshold crossing of a digital trace, at the linearly interpolated instant.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Crossing {
    pub time_s: f64,
    pub rising: bool,
}

/// Every crossing of `threshold` (a sample counts as high when above it); crossings alternate.
pub fn crossings(time: &[f64], value: &[f64], threshold: f64) -> Vec<Crossing> {
    let mut found = Vec::new();
    for k in 1..time.len() {
        let (before, after) = (value[k - 1] > threshold, value[k] > threshold);
        if before != after {
            let fraction = (threshold - value[k - 1]) / (value[k] - value[k - 1]);
            found.push(Crossing { time_s: time[k - 1] + fraction * (time[k] - time[k - 1]), rising: after });
        }
    }
    found
}

/// The trace's value at `at_s`, interpolated; `at_s` must lie within the samples.
pub fn value_at(time: &[f64], value: &[f64], at_s: f64) -> f64 {
    assert!(at_s >= time[0] && at_s <= time[time.len() - 1], "instant {at_s:e} s outside the trace");
    let k = time.partition_point(|&t| t < at_s);
    if time[k] == at_s {
        return value[k];
    }
    let fraction = (at_s - time[k - 1]) / (time[k] - time[k - 1]);
    value[k - 1] + fraction * (value[k] - value[k - 1])
}

/// The trace over [from_s, to_s]: the interpolated ends and every sample strictly between them. It is
/// read as piecewise-linear in time, as ngspice interpolates it, and its means and lines are time
/// integrals, so ngspice's uneven time step does not weigh the samples.
#[derive(Debug, Clone, PartialEq)]
pub struct Piece {
    pub points: Vec<(f64, f64)>,
}

impl Piece {
    pub fn new(time: &[f64], value: &[f64], from_s: f64, to_s: f64) -> Piece {
        assert!(from_s < to_s, "empty span {from_s:e} .. {to_s:e} s");
        let mut points = vec![(from_s, value_at(time, value, from_s))];
        let first = time.partition_point(|&t| t <= from_s);
        let last = time.partition_point(|&t| t < to_s);
        points.extend((first..last).map(|k| (time[k], value[k])));
        points.push((to_s, value_at(time, value, to_s)));
        Piece { points }
    }

    pub fn span_s(&self) -> f64 {
        self.points[self.points.len() - 1].0 - self.points[0].0
    }

    pub fn min(&self) -> f64 {
        self.points.iter().map(|p| p.1).fold(f64::INFINITY, f64::min)
    }

    pub fn max(&self) -> f64 {
        self.points.iter().map(|p| p.1).fold(f64::NEG_INFINITY, f64::max)
    }

    pub fn peak_to_peak(&self) -> f64 {
        self.max() - self.min()
    }

    /// Time average (trapezoidal, exact for the piecewise-linear trace).
    pub fn mean(&self) -> f64 {
        let area: f64 = self.points.windows(2).map(|w| (w[1].0 - w[0].0) * (w[0].1 + w[1].1) / 2.0).sum();
        area / self.span_s()
    }

    /// Least-squares line over the span, minimising the time integral of the squared error.
    pub fn line(&self) -> Line {
        let centre_s = (self.points[0].0 + self.points[self.points.len() - 1].0) / 2.0;
        let span_s = self.span_s();
        // Integral of (t - centre) v dt: Simpson's rule is exact for its quadratic pieces.
        let moment: f64 = self
            .points
            .windows(2)
            .map(|w| {
                let (u0, u1) = (w[0].0 - centre_s, w[1].0 - centre_s);
                let (v0, v1) = (w[0].1, w[1].1);
                (u1 - u0) / 6.0 * (u0 * v0 + (u0 + u1) * (v0 + v1) + u1 * v1)
            })
            .sum();
        Line { centre_s, value_at_centre: self.mean(), slope_per_s: moment / (span_s.powi(3) / 12.0) }
    }

    /// Largest |trace - line| over the span; at a sample, since both are linear between samples.
    pub fn max_deviation(&self, line: &Line) -> f64 {
        self.points.iter().map(|&(t, v)| (v - line.at(t)).abs()).fold(0.0, f64::max)
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Line {
    pub centre_s: f64,
    pub value_at_centre: f64,
    pub slope_per_s: f64,
}

impl Line {
    pub fn at(&self, time_s: f64) -> f64 {
        self.value_at_centre + self.slope_per_s * (time_s - self.centre_s)
    }
}
