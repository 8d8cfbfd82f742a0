//! SEIR on the project's column-ADC models (tests/cases/seir) and on a hand-checkable case.

use azuslope::seir::adc::{AdcModel, Shape};
use azuslope::seir::case::Case;
use azuslope::seir::estimate::{estimate, inl_error, peak_error};
use azuslope::seir::ramp::{crossing, histogram, transition_times, RampPair, RampShape};
use rand::SeedableRng;
use rand::rngs::StdRng;
use std::path::{Path, PathBuf};

/// A noiseless 6-bit converter with a 0.5 LSB bow, T_k = k + 0.5 sin(pi k / 62), on ramps that
/// run from 2 LSB below T_0 to 2 LSB above T_62 + Delta, Delta = 2 % of 62 LSB = 1.24 LSB, with
/// the nonlinearity 0.01 sin(pi t) - 0.003 sin(2 pi t) of the span, which lies in a basis of 3.
/// Exact crossing times leave SEIR nothing to miss: a_1 = 0.01, a_2 = -0.003, a_3 = 0 and
/// Delta = 1.24 / (62 + 1.24 + 4) of the span; T_31 = 31.5, so INL_31 = 0.5 LSB.
#[test]
fn noiseless_six_bit_case_is_recovered_exactly() {
    let adc = AdcModel::new(6, Shape::Bow, 0.5).unwrap();
    assert!((adc.transitions[31] - 31.5).abs() < 1e-12);
    let pair = RampPair::for_adc(&adc, RampShape::Sine { terms: vec![(1, 0.01), (2, -0.003)] }, 2.0, 2.0).unwrap();
    assert!((pair.delta - 1.24).abs() < 1e-12 && (pair.span - 67.24).abs() < 1e-12);
    let t1: Vec<Option<f64>> = adc.transitions.iter().map(|t| crossing(|x| pair.v1(x), *t)).collect();
    let t2: Vec<Option<f64>> = adc.transitions.iter().map(|t| crossing(|x| pair.v2(x), *t)).collect();
    let found = estimate(&t1, &t2, 3).unwrap();
    assert_eq!(found.equations, 63);
    for (a, want) in found.coefficients.iter().zip([0.01, -0.003, 0.0]) {
        assert!((a - want).abs() < 1e-9, "{:?}", found.coefficients);
    }
    assert!((found.delta - 1.24 / 67.24).abs() < 1e-9, "{}", found.delta);
    assert!((found.inl[31] - 0.5).abs() < 1e-9, "{}", found.inl[31]);
    assert!(inl_error(&found.inl, &adc.inl()).unwrap() < 1e-9);
    assert!(peak_error(&found.inl, &adc.inl()).unwrap() < 1e-9);
}

/// The same case with the offset's sense swapped (ramp 2 above ramp 1) gives a negative Delta of
/// the same size; an estimator that took ramp 2 as the upper one would report +Delta.
#[test]
fn a_ramp_2_above_ramp_1_gives_a_negative_delta() {
    let adc = AdcModel::new(6, Shape::Bow, 0.5).unwrap();
    let pair = RampPair::for_adc(&adc, RampShape::Sine { terms: vec![(1, 0.01)] }, 2.0, 4.0).unwrap();
    let t1: Vec<Option<f64>> = adc.transitions.iter().map(|t| crossing(|x| pair.v1(x), *t)).collect();
    let t2: Vec<Option<f64>> = adc.transitions.iter().map(|t| crossing(|x| pair.v1(x) + pair.delta, *t)).collect();
    let found = estimate(&t1, &t2, 2).unwrap();
    assert!((found.delta + pair.delta / pair.span).abs() < 1e-9, "{}", found.delta);
    assert!(inl_error(&found.inl, &adc.inl()).unwrap() < 1e-9);
}

/// A ramp pair that stops 10 LSB below the top transition: ramp 1 ends at T_254 - 10 = 244 LSB,
/// just below T_244 = 244 + 0.12 LSB of bow, and ramp 2 lower still, so code 244 is the first that
/// neither crosses.
#[test]
fn a_ramp_pair_that_never_crosses_the_top_codes_fails() {
    let adc = AdcModel::new(8, Shape::Bow, 1.0).unwrap();
    let mut pair = RampPair::for_adc(&adc, RampShape::Sine { terms: vec![(1, 0.01)] }, 1.0, 4.0).unwrap();
    pair.span -= 4.0 + pair.delta + 10.0;
    let mut rng = StdRng::seed_from_u64(1);
    let t1 = transition_times(&histogram(&adc, |t| pair.v1(t), 256 * 64, 0.0, &mut rng));
    let t2 = transition_times(&histogram(&adc, |t| pair.v2(t), 256 * 64, 0.0, &mut rng));
    let err = estimate(&t1, &t2, 5).unwrap_err();
    assert_eq!(err, "neither ramp crosses the transition of code 244");
}

fn cases(folder: &str) -> Vec<PathBuf> {
    let mut files: Vec<PathBuf> = std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().path()).filter(|p| p.extension().is_some_and(|x| x == "toml")).collect();
    files.sort();
    files
}

/// Every case is run and reported; a case that misses its band must say why in `expect.miss`
/// (a listed miss) and does not fail the test.
#[test]
fn every_case_reports_its_errors() {
    let files = cases("tests/cases/seir");
    assert!(files.len() >= 10);
    let mut unlisted = Vec::new();
    for file in &files {
        let case = Case::load(file).unwrap_or_else(|e| panic!("{e}"));
        let outcome = case.run().unwrap_or_else(|e| panic!("{}: {e}", file.display()));
        let verdict = match (outcome.meets(&case), &case.miss) {
            (true, None) => "meets".to_string(),
            (true, Some(_)) => "meets (listed as a miss)".to_string(),
            (false, Some(reason)) => format!("listed miss: {reason}"),
            (false, None) => {
                unlisted.push(case.name.clone());
                "MISS".to_string()
            }
        };
        println!(
            "{:<28} {:>2} bits {:<10} INL {:>4} LSB: max |INL_est - INL_true| {:.3} (band {}), peak error {:.3} (band {}), Delta {:.3} / {:.3} LSB; {verdict}",
            case.name,
            case.bits,
            case.shape.name(),
            case.inl_lsb,
            outcome.inl_error,
            case.inl_error_max,
            outcome.peak_error,
            case.peak_error_max,
            outcome.delta_est_lsb,
            outcome.delta_lsb
        );
    }
    assert!(unlisted.is_empty(), "cases that miss without being listed: {unlisted:?}");
}

#[test]
fn bad_case_files_fail_naming_file_key_and_value() {
    let expect = [
        ("bits_out_of_range", "adc.bits = 24: from 3 to 20"),
        ("garbled", "(line 1) = (not TOML)"),
        ("missing_table", "seir = (missing)"),
        ("unknown_key", "ramp.samples = 4: unknown key"),
        ("unknown_shape", "adc.shape = \"sawtooth\""),
        ("wrong_type", "ramp.noise_lsb = \"one\": must be a finite number"),
    ];
    for (name, says) in expect {
        let path = format!("tests/cases/seir/bad/{name}.toml");
        let err = Case::load(Path::new(&path)).err().unwrap_or_else(|| panic!("{name} loaded")).to_string();
        assert!(err.starts_with(&path) && err.contains(says), "{name}: {err}");
    }
    let err = Case::load(Path::new("tests/cases/seir/bad/absent.toml")).unwrap_err().to_string();
    assert!(err.contains("absent.toml: (file) = (not read)"), "{err}");
    // loads, but 6 bits give 63 equations for 70 basis functions and Delta
    let case = Case::load(Path::new("tests/cases/seir/bad/more_unknowns_than_equations.toml")).unwrap();
    let err = case.run().unwrap_err();
    assert!(err.contains("63 equations") && err.contains("71 unknowns"), "{err}");
}
