//! Predicted against simulated (plan Section 7): the sized OTA's predicted gain, UGF and phase margin
//! against an ngspice run of the same netlist in the ota_ac bench, at every corner of the specification.
//! Each run has its own folder under the cargo target's temporary folder and one ngspice thread; the
//! corners run in parallel threads.

use azuslope::blocks::ota::OtaParams;
use azuslope::ngspice::{self, Figures};
use azuslope::sizing::ota::{self as sizing, OtaDesign, DELTA_FS, SINK_L_MIN_UM};
use azuslope::spec::Spec;
use azuslope::{bench, blocks};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

/// Bands: each narrower than a factor of 2 (6.02 dB for gain).
const GAIN_BAND_DB: f64 = 6.0;
const UGF_BAND_RATIO: f64 = 1.5;
const PM_BAND_DEG: f64 = 15.0;
/// A factor of 2 of gain in dB.
const FACTOR_2_DB: f64 = 6.0206;

fn gain_in_band(predicted: f64, simulated: f64) -> bool {
    (predicted - simulated).abs() <= GAIN_BAND_DB
}

fn ugf_in_band(predicted: f64, simulated: f64) -> bool {
    let ratio = predicted / simulated;
    ratio <= UGF_BAND_RATIO && ratio >= 1.0 / UGF_BAND_RATIO
}

fn pm_in_band(predicted: f64, simulated: f64) -> bool {
    (predicted - simulated).abs() <= PM_BAND_DEG
}

fn spec_path() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("specs/rampgen.toml")
}

fn design() -> &'static (Spec, OtaDesign) {
    static DESIGN: OnceLock<(Spec, OtaDesign)> = OnceLock::new();
    DESIGN.get_or_init(|| {
        let spec = Spec::load(&spec_path()).unwrap();
        let design = sizing::size(&spec).unwrap();
        print!("{}", design.report(&spec));
        (spec, design)
    })
}

/// The ota_ac deck of `params` at every corner, one ngspice per corner in parallel threads.
fn simulate(params: &OtaParams, spec: &Spec, tag: &str) -> Vec<(String, Figures)> {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("predicted").join(tag);
    let subckt = blocks::ota::circuit(params).spice();
    let deck = bench::ota_ac::deck(spec);
    std::thread::scope(|scope| {
        let runs: Vec<_> = spec
            .corners
            .iter()
            .map(|corner| {
                let folder = root.join(&corner.name);
                let text = ngspice::after_title(&deck, &format!("{}{subckt}", ngspice::header(corner, spec).unwrap()));
                scope.spawn(move || (corner.name.clone(), ngspice::run(&folder, &text)))
            })
            .collect();
        runs.into_iter()
            .map(|run| {
                let (name, result) = run.join().unwrap();
                (name.clone(), result.unwrap_or_else(|e| panic!("corner {name}: {e}")))
            })
            .collect()
    })
}

fn simulated_design() -> &'static Vec<(String, Figures)> {
    static RUNS: OnceLock<Vec<(String, Figures)>> = OnceLock::new();
    RUNS.get_or_init(|| {
        let (spec, design) = design();
        simulate(&design.params, spec, "design")
    })
}

#[test]
fn predicted_figures_against_ngspice() {
    let (_, design) = design();
    let runs = simulated_design();
    assert_eq!(runs.len(), design.corners.len());
    println!("corner       gain_db pred/sim    ugf_mhz pred/sim    pm_deg pred/sim");
    let mut misses = Vec::new();
    for (predicted, (name, figures)) in design.corners.iter().zip(runs) {
        assert_eq!(&predicted.corner, name);
        let gain = figures.get("gain_db").unwrap();
        let ugf = figures.get("ugf_hz").unwrap();
        let pm = figures.get("pm_deg").unwrap();
        println!(
            "{name:<10} {:>8.1} / {:<8.1} {:>7.2} / {:<8.2} {:>7.1} / {:<7.1}",
            predicted.gain_db,
            gain,
            predicted.ugf_hz / 1e6,
            ugf / 1e6,
            predicted.pm_deg,
            pm
        );
        if !gain_in_band(predicted.gain_db, gain) {
            misses.push(format!("{name}: gain {:.1} dB predicted, {gain:.1} dB simulated", predicted.gain_db));
        }
        if !ugf_in_band(predicted.ugf_hz, ugf) {
            misses.push(format!("{name}: UGF {:.3e} Hz predicted, {ugf:.3e} Hz simulated", predicted.ugf_hz));
        }
        if !pm_in_band(predicted.pm_deg, pm) {
            misses.push(format!("{name}: PM {:.1} deg predicted, {pm:.1} deg simulated", predicted.pm_deg));
        }
        // the UGF and PM bands would catch a simulated figure twice or half as large
        for (factor, label) in [(2.0, "x2"), (0.5, "/2")] {
            if ugf_in_band(predicted.ugf_hz, ugf * factor) {
                misses.push(format!("{name}: UGF band holds the simulated UGF {label}"));
            }
            if pm_in_band(predicted.pm_deg, pm * factor) {
                misses.push(format!("{name}: PM band holds the simulated PM {label}"));
            }
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn bands_catch_a_factor_of_2() {
    for simulated in [40.0, 66.0, 77.0] {
        assert!(gain_in_band(simulated, simulated));
        assert!(!gain_in_band(simulated + FACTOR_2_DB, simulated));
        assert!(!gain_in_band(simulated - FACTOR_2_DB, simulated));
        assert!(!gain_in_band(simulated, simulated + FACTOR_2_DB));
        assert!(!gain_in_band(simulated, simulated - FACTOR_2_DB));
    }
    for simulated in [1e6, 3.8e6] {
        assert!(ugf_in_band(simulated * 1.49, simulated) && ugf_in_band(simulated / 1.49, simulated));
        assert!(!ugf_in_band(simulated * 2.0, simulated) && !ugf_in_band(simulated / 2.0, simulated));
        assert!(!ugf_in_band(simulated, simulated * 2.0) && !ugf_in_band(simulated, simulated / 2.0));
    }
    for simulated in [35.0, 60.0] {
        assert!(pm_in_band(simulated + 14.9, simulated) && pm_in_band(simulated - 14.9, simulated));
        assert!(!pm_in_band(simulated * 2.0, simulated) && !pm_in_band(simulated / 2.0, simulated));
    }
}

#[test]
fn deck_finite_gain_terms_follow_its_gain() {
    let (spec, _) = design();
    let g = spec.ota.cin_pf / spec.ota.cf_pf;
    for (name, figures) in simulated_design() {
        let gain = figures.get("gain_db").unwrap();
        let printed = figures.get("finite_gain_ppm").unwrap();
        let stage = figures.get("stage_gain_term_ppm").unwrap();
        let expected = sizing::finite_gain_spec_ppm(gain, DELTA_FS);
        let expected_stage = sizing::stage_gain_term_ppm(gain, g, DELTA_FS);
        println!("{name}: gain {gain:.2} dB, finite_gain_ppm {printed:.4} (function {expected:.4}), stage_gain_term_ppm {stage:.4} (function {expected_stage:.4})");
        assert!((printed - expected).abs() <= 1e-6 * expected, "{name}: {printed} vs {expected}");
        assert!((stage - expected_stage).abs() <= 1e-6 * expected_stage, "{name}: {stage} vs {expected_stage}");
    }
}

#[test]
fn sink_at_minimum_length_loses_the_gain_row() {
    let (spec, design) = design();
    let mut fault = design.params.clone();
    fault.sink.l_um = SINK_L_MIN_UM;
    let runs = simulate(&fault, spec, "sink_min");
    println!("output sink at {SINK_L_MIN_UM} um: corner, gain_db predicted / simulated");
    let mut misses = Vec::new();
    for (predicted, (name, figures)) in design.corners.iter().zip(&runs) {
        let gain = figures.get("gain_db").unwrap();
        println!("{name:<10} {:>6.1} / {gain:.1}", predicted.sink_min_gain_db);
        if !gain_in_band(predicted.sink_min_gain_db, gain) {
            misses.push(format!("{name}: sink-at-minimum gain {:.1} dB predicted, {gain:.1} dB simulated", predicted.sink_min_gain_db));
        }
    }
    let least = runs.iter().map(|(_, f)| f.get("gain_db").unwrap()).fold(f64::INFINITY, f64::min);
    assert!(least < spec.ota.gain_db_min, "the sink at {SINK_L_MIN_UM} um keeps {least:.1} dB at every corner");
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn infeasible_gain_names_the_key_and_the_best_gain() {
    let text = std::fs::read_to_string(spec_path()).unwrap();
    let line = text.lines().find(|l| l.trim_start().starts_with("gain_db_min")).unwrap();
    let changed = text.replace(line, "gain_db_min = 120.0");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("predicted/infeasible");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("rampgen_gain120.toml");
    std::fs::write(&path, changed).unwrap();
    let spec = Spec::load(&path).unwrap();
    let error = sizing::size(&spec).unwrap_err();
    println!("{error}");
    assert_eq!(error.file, path);
    assert_eq!(error.key, "ota.gain_db_min");
    assert_eq!(error.value, "120");
    assert!(error.reason.contains("binding constraint: open-loop gain"), "{error}");
    assert!(error.reason.contains("the best reachable is"), "{error}");
}
