use super::adc::{AdcModel, Shape};
use super::estimate::{estimate, inl_error, peak_error};
use super::ramp::{histogram, transition_times, RampPair, RampShape};
use rand::SeedableRng;
use rand::rngs::StdRng;
use std::fmt::Write;
use std::time::Instant;

// PAPER'S SETUP (SECTION IV)
const BITS: u32 = 16;
const RAMP_NONLINEARITY_PCT: f64 = 1.3;
const OFFSET_PCT: f64 = 1.0;
const NOISE_LSB: f64 = 1.0;
const BASIS: usize = 30;
const INL_SWEEP_LSB: [f64; 5] = [10.0, 5.0, 2.0, 1.0, 0.4];
const PAPER_INL_ERROR_LSB: f64 = 0.65;
const PAPER_PEAK_ERROR_LSB: f64 = 0.22;
const PAPER_SWEEP_BOUND_LSB: f64 = 0.7;

// OWN CHOICES, WHERE THE PAPER IS SILENT
const SAMPLES_PER_CODE: u64 = 32;
const MARGIN_LSB: f64 = 8.0;
const ADC_SEED: u64 = 20261223;
const NOISE_SEED: u64 = 7;

/// One row of the sweep.
pub struct Row {
    pub inl_lsb: f64,
    pub inl_error: f64,
    pub peak_error: f64,
    pub sample_s: f64,
    pub solve_s: f64,
}

/// SEIR on the paper's setup with the model's INL scaled to `inl_lsb`.
pub fn run(inl_lsb: f64) -> Result<Row, String> {
    let adc = AdcModel::new(BITS, Shape::RandomDnl { seed: ADC_SEED }, inl_lsb)?;
    let pair = RampPair::for_adc(&adc, RampShape::exponential(RAMP_NONLINEARITY_PCT)?, OFFSET_PCT, MARGIN_LSB)?;
    let samples = (SAMPLES_PER_CODE << BITS) as usize;
    let start = Instant::now();
    let mut rng = StdRng::seed_from_u64(NOISE_SEED);
    let t1 = transition_times(&histogram(&adc, |t| pair.v1(t), samples, NOISE_LSB, &mut rng));
    let t2 = transition_times(&histogram(&adc, |t| pair.v2(t), samples, NOISE_LSB, &mut rng));
    let sampled = Instant::now();
    let found = estimate(&t1, &t2, BASIS)?;
    let solved = Instant::now();
    let truth = adc.inl();
    Ok(Row {
        inl_lsb,
        inl_error: inl_error(&found.inl, &truth)?,
        peak_error: peak_error(&found.inl, &truth)?,
        sample_s: (sampled - start).as_secs_f64(),
        solve_s: (solved - sampled).as_secs_f64(),
    })
}

/// `azuslope paper`: the setup, the sweep and the paper's figures beside ours.
pub fn report(time: bool) -> Result<String, String> {
    let mut out = String::new();
    let w = &mut out;
    writeln!(w, "SEIR on the setup of \"Cost Effective Signal Generators for ADC BIST\", Section IV").unwrap();
    writeln!(w, "  converter  {BITS} bits, INL of summed random DNL (seed {ADC_SEED}) scaled to each peak below").unwrap();
    writeln!(w, "  ramps      exponential, {RAMP_NONLINEARITY_PCT} % from its end-point line; ramp 2 = ramp 1 - {OFFSET_PCT} % FS; ramp 1 from {MARGIN_LSB} LSB below T_0 to {MARGIN_LSB} LSB above T_(N-2) + Delta").unwrap();
    writeln!(w, "  sampling   {SAMPLES_PER_CODE} samples per code per ramp, Gaussian noise of {NOISE_LSB} LSB (seed {NOISE_SEED})").unwrap();
    writeln!(w, "  estimator  {BASIS} basis functions sin(j pi t), least squares by SVD").unwrap();
    writeln!(w).unwrap();
    writeln!(w, "| INL true (LSB) | max abs(INL_est - INL_true) (LSB) | paper | abs(max abs(INL_est) - max abs(INL_true)) (LSB) | paper |").unwrap();
    writeln!(w, "|---|---|---|---|---|").unwrap();
    let mut rows = Vec::new();
    for inl in INL_SWEEP_LSB {
        let row = run(inl)?;
        let (paper_error, paper_peak) = if inl == 10.0 { (format!("{PAPER_INL_ERROR_LSB}"), format!("{PAPER_PEAK_ERROR_LSB}")) } else { (format!("below {PAPER_SWEEP_BOUND_LSB}"), "-".into()) };
        writeln!(w, "| {inl} | {:.3} | {paper_error} | {:.3} | {paper_peak} |", row.inl_error, row.peak_error).unwrap();
        rows.push(row);
    }
    writeln!(w).unwrap();
    writeln!(w, "A comparison with the paper's figures, not a pass mark.").unwrap();
    if time {
        writeln!(w).unwrap();
        for row in &rows {
            writeln!(w, "time at {} LSB: sampling {:.3} s, solve {:.3} s (one core)", row.inl_lsb, row.sample_s, row.solve_s).unwrap();
        }
    }
    Ok(out)
}
