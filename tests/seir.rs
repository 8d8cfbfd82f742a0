use azuslope::seir::adc::{AdcModel, Shape};
use azuslope::seir::case::{median_and_worst, Case};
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

/// Every case runs on its own noise seed and on MORE_SEEDS. A case that misses its band on a seed
/// must list that seed in `expect.miss_seeds` and say why in `expect.miss` (a listed miss); it does
/// not fail the test. A listed seed on which the case now meets its band is a stale miss, and fails
/// the test: a passing test's output is not shown, so a printed line alone would go unseen.
#[test]
fn every_case_reports_its_errors() {
    let files = cases("tests/cases/seir");
    assert!(files.len() >= 10);
    hold(&files).unwrap_or_else(|e| panic!("{e}"));
}

#[test]
fn a_stale_or_an_unlisted_miss_fails() {
    // bow_8bit_1lsb listing seed 1, where it meets, beside its miss at seed 2
    let err = hold(&[PathBuf::from("tests/cases/seir/bad/stale_miss.toml")]).unwrap_err();
    assert!(err.contains("stale misses (listed, now meeting): [\"stale_miss seed 1\"]") && err.contains("misses not listed: []"), "{err}");
    // bow_8bit_1lsb with no listing: it misses at seed 2
    let err = hold(&[PathBuf::from("tests/cases/seir/bad/unlisted_miss.toml")]).unwrap_err();
    assert!(err.contains("stale misses (listed, now meeting): []") && err.contains("misses not listed: [\"unlisted_miss seed 2\"]"), "{err}");
}

/// Runs each case on its seeds, prints every figure and each case's median and worst, and fails
/// on a stale or an unlisted miss.
fn hold(files: &[PathBuf]) -> Result<(), String> {
    let (mut unlisted, mut stale) = (Vec::new(), Vec::new());
    for file in files {
        let case = Case::load(file).map_err(|e| e.to_string())?;
        let mut results = Vec::new();
        for seed in case.seeds() {
            let outcome = case.with_seed(seed).run().map_err(|e| format!("{} at seed {seed}: {e}", file.display()))?;
            println!(
                "{:<28} seed {seed:>8}: max |INL_est - INL_true| {:.3} (band {}), peak error {:.3} (band {}), Delta {:.3} / {:.3} LSB; {}",
                case.name,
                outcome.inl_error,
                case.inl_error_max,
                outcome.peak_error,
                case.peak_error_max,
                outcome.delta_est_lsb,
                outcome.delta_lsb,
                if outcome.meets(&case) { "meets" } else { "misses" }
            );
            results.push((seed, outcome));
        }
        let standing = case.standing(&results)?;
        let (inl_median, inl_worst) = median_and_worst(&results.iter().map(|(_, o)| o.inl_error).collect::<Vec<_>>())?;
        let (peak_median, peak_worst) = median_and_worst(&results.iter().map(|(_, o)| o.peak_error).collect::<Vec<_>>())?;
        let verdict = match (&case.miss, standing.missed.is_empty()) {
            (None, true) => "meets on every seed".to_string(),
            (Some(reason), false) => format!("listed miss on seeds {:?}: {reason}", case.miss_seeds),
            (None, false) => format!("MISSES on seeds {:?}", standing.missed),
            (Some(_), true) => "meets on every seed, listed as a miss".to_string(),
        };
        println!(
            "{:<28} {:>2} bits {:<10} INL {:>4} LSB over seeds {:?}: max |INL_est - INL_true| median {inl_median:.3} worst {inl_worst:.3}, peak error median {peak_median:.3} worst {peak_worst:.3}; {verdict}",
            case.name,
            case.bits,
            case.shape.name(),
            case.inl_lsb,
            case.seeds()
        );
        for seed in &standing.stale {
            println!("stale miss: {} meets its band at seed {seed}, which expect.miss_seeds lists as a miss", case.name);
            stale.push(format!("{} seed {seed}", case.name));
        }
        for seed in &standing.unlisted {
            unlisted.push(format!("{} seed {seed}", case.name));
        }
    }
    if stale.is_empty() && unlisted.is_empty() {
        Ok(())
    } else {
        Err(format!("stale misses (listed, now meeting): {stale:?}; misses not listed: {unlisted:?}"))
    }
}

/// `azuslope seir --seed N` runs a case at another noise seed; s_curve_12bit_4lsb misses its peak
/// band at seed 2 (0.353 LSB) and meets it at its own.
#[test]
fn the_seed_switch_runs_a_case_at_another_seed() {
    let path = "tests/cases/seir/s_curve_12bit_4lsb.toml";
    let case = Case::load(Path::new(path)).unwrap();
    let azuslope = |args: &[&str]| std::process::Command::new(env!("CARGO_BIN_EXE_azuslope")).arg("seir").arg(path).args(args).output().unwrap();
    let figure = |out: &std::process::Output, name: &str| -> f64 {
        let text = String::from_utf8_lossy(&out.stdout);
        text.lines().find_map(|l| l.strip_prefix(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name} in {text}")).parse().unwrap()
    };
    for (args, seed) in [(vec![], case.seed), (vec!["--seed", "2"], 2)] {
        let out = azuslope(&args);
        assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
        let own = case.with_seed(seed).run().unwrap();
        assert_eq!(figure(&out, "seed"), seed as f64);
        assert_eq!(figure(&out, "inl_err_lsb"), own.inl_error);
        assert_eq!(figure(&out, "inl_peak_err_lsb"), own.peak_error);
    }
    let at_two = azuslope(&["--seed", "2"]);
    assert!(figure(&at_two, "inl_peak_err_lsb") > case.peak_error_max);
    for garbled in ["two", "-1", ""] {
        let out = azuslope(&["--seed", garbled]);
        assert!(!out.status.success() && out.stdout.is_empty(), "--seed {garbled:?} ran");
        assert!(String::from_utf8_lossy(&out.stderr).contains("error:"), "{}", String::from_utf8_lossy(&out.stderr));
    }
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
        ("garbled_number", "ramp.offset_pct = 1.0.0: line 10: not TOML"),
        ("garbled_list", "ramp.terms = [[1, 0.010],: line 11: not TOML"),
        ("offset_below_one_lsb", "ramp.offset_pct = 1e-9: below one LSB of the 16-bit case"),
        ("offset_just_below_one_lsb", "ramp.offset_pct = 0.3937: below one LSB of the 8-bit case"),
        ("offset_above_half_scale", "ramp.offset_pct = 150.0: above 50 % of full scale"),
        ("offset_just_above_half_scale", "ramp.offset_pct = 50.001: above 50 % of full scale"),
        ("miss_without_seeds", "expect.miss_seeds = (missing): a listed miss names the seeds"),
        ("miss_seed_not_held", "expect.miss_seeds = [7]: seed 7 is not one the case is held on"),
        ("miss_seed_twice", "expect.miss_seeds = [2, 2]: seed 2 is listed twice"),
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
