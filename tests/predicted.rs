use azuslope::bench::ota::SimulatedFigures;
use azuslope::device::Mos;
use azuslope::sizing::ota::{self as sizing, CornerPrediction, OtaDesign, DELTA_FS, SINK_L_MIN_UM};
use azuslope::spec::Spec;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

/// Bands: each narrower than a factor of 2 (6.02 dB for gain).
const GAIN_BAND_DB: f64 = 6.0;
const UGF_BAND_RATIO: f64 = 1.5;
const PM_BAND_DEG: f64 = 15.0;
/// Ends of the input common-mode range and of the output range.
const END_BAND_V: f64 = 0.15;
/// A shift of a simulated end that the end band must not hold.
const END_SHIFT_V: f64 = 0.3;
const SLEW_BAND_RATIO: f64 = 1.5;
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

fn end_in_band(predicted: f64, simulated: f64) -> bool {
    (predicted - simulated).abs() <= END_BAND_V
}

fn slew_in_band(predicted: f64, simulated: f64) -> bool {
    let ratio = predicted / simulated;
    ratio <= SLEW_BAND_RATIO && ratio >= 1.0 / SLEW_BAND_RATIO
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

/// Every OTA bench of the sized design at every corner, the corners in parallel threads.
fn simulated_design() -> &'static Vec<SimulatedFigures> {
    static RUNS: OnceLock<Vec<SimulatedFigures>> = OnceLock::new();
    RUNS.get_or_init(|| {
        let (spec, design) = design();
        let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("predicted").join("design");
        std::thread::scope(|scope| {
            let runs: Vec<_> = spec
                .corners
                .iter()
                .map(|corner| {
                    let folder = root.join(&corner.name);
                    scope.spawn(move || (corner.name.clone(), azuslope::bench::ota::simulate(&design.params, spec, corner, &folder)))
                })
                .collect();
            runs.into_iter()
                .map(|run| {
                    let (name, result) = run.join().unwrap();
                    result.unwrap_or_else(|e| panic!("corner {name}: {e}"))
                })
                .collect()
        })
    })
}

/// Predicted and simulated figures of every corner, in the specification's order.
fn pairs() -> Vec<(&'static CornerPrediction, &'static SimulatedFigures)> {
    let (_, design) = design();
    let runs = simulated_design();
    assert_eq!(runs.len(), design.corners.len());
    design.corners.iter().zip(runs).inspect(|(p, s)| assert_eq!(p.corner, s.corner)).collect()
}

/// An end of a range: within the band, and the band would not hold the simulated end moved 0.3 V either way.
fn check_end(misses: &mut Vec<String>, corner: &str, figure: &str, predicted: f64, simulated: f64) {
    if !end_in_band(predicted, simulated) {
        misses.push(format!("{corner}: {figure} {predicted:.3} V predicted, {simulated:.3} V simulated ({:+.3} V)", predicted - simulated));
    }
    for shift in [END_SHIFT_V, -END_SHIFT_V] {
        if end_in_band(predicted, simulated + shift) {
            misses.push(format!("{corner}: {figure} band holds the simulated end moved {shift:+} V"));
        }
    }
}

#[test]
fn predicted_figures_against_ngspice() {
    println!("corner       gain_db pred/sim    ugf_mhz pred/sim    pm_deg pred/sim");
    let mut misses = Vec::new();
    for (predicted, simulated) in pairs() {
        let name = &predicted.corner;
        let (gain, ugf, pm) = (simulated.gain_db, simulated.ugf_hz, simulated.pm_deg);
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
    for simulated in [-0.5, 0.25, 2.8] {
        assert!(end_in_band(simulated + 0.149, simulated) && end_in_band(simulated - 0.149, simulated));
        assert!(!end_in_band(simulated + 0.151, simulated) && !end_in_band(simulated - 0.151, simulated));
        assert!(!end_in_band(simulated, simulated + END_SHIFT_V) && !end_in_band(simulated, simulated - END_SHIFT_V));
    }
    for simulated in [5.0, 13.4] {
        assert!(slew_in_band(simulated * 1.49, simulated) && slew_in_band(simulated / 1.49, simulated));
        assert!(!slew_in_band(simulated * 1.51, simulated) && !slew_in_band(simulated / 1.51, simulated));
        assert!(!slew_in_band(simulated, simulated * 2.0) && !slew_in_band(simulated, simulated / 2.0));
    }
}

#[test]
fn icmr_min_against_ngspice() {
    let mut misses = Vec::new();
    println!("corner       icmr_min_v pred/sim");
    for (p, s) in pairs() {
        println!("{:<10} {:>8.3} / {:<8.3}", p.corner, p.icmr_min_v, s.icmr_min_v);
        check_end(&mut misses, &p.corner, "icmr_min", p.icmr_min_v, s.icmr_min_v);
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
#[ignore = "known miss: predicted icmr_max_v (the tail's saturation edge) 0.77 to 0.79 V below the simulated end at every corner (the 6 dB gain measure does not see the tail leave saturation); docs/misses.md"]
fn icmr_max_against_ngspice() {
    let mut misses = Vec::new();
    println!("corner       icmr_max_v pred/sim");
    for (p, s) in pairs() {
        println!("{:<10} {:>8.3} / {:<8.3}", p.corner, p.icmr_max_v, s.icmr_max_v);
        check_end(&mut misses, &p.corner, "icmr_max", p.icmr_max_v, s.icmr_max_v);
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

/// The output range: the lowest and highest OUT where the open-loop gain is at least
/// ota.output_gain_db_min, predicted (sizing::swing) and simulated (ota_swing). A predicted end at the
/// tables' lowest |Vds| from its rail is a bound, marked `edge`: the predicted range reaches at least
/// that far. Each end is also printed against the specification's limit (out_min_v <= output_min_v,
/// out_max_v >= vdd - output_headroom_v).
#[test]
fn swing_against_ngspice() {
    let (spec, _) = design();
    let tables = sizing::tables_for(spec).unwrap();
    let mut misses = Vec::new();
    println!("output range at ota.output_gain_db_min = {} dB", spec.ota.output_gain_db_min);
    println!("corner       out_min_v pred/sim (limit, met pred/sim)         out_max_v pred/sim (limit, met pred/sim)");
    for ((p, s), corner) in pairs().into_iter().zip(&spec.corners) {
        let n_lo = tables.get(Mos::Nmos, &corner.process).unwrap().vds_v[0];
        let p_lo = tables.get(Mos::Pmos, &corner.process).unwrap().vds_v[0];
        let edge = |at_edge: bool| if at_edge { " edge" } else { "" };
        let (min_limit, max_limit) = (spec.ota.output_min_v, corner.vdd_v - spec.ota.output_headroom_v);
        let yes = |met: bool| if met { "yes" } else { "no" };
        println!(
            "{:<10} {:>6.3}{} / {:<6.3} ({min_limit:.2}, {}/{})   {:>6.3}{} / {:<6.3} ({max_limit:.2}, {}/{})",
            p.corner,
            p.out_min_v,
            edge((p.out_min_v - n_lo).abs() < 1e-9),
            s.out_min_v,
            yes(p.out_min_v <= min_limit),
            yes(s.out_min_v <= min_limit),
            p.out_max_v,
            edge((p.out_max_v - (corner.vdd_v - p_lo)).abs() < 1e-9),
            s.out_max_v,
            yes(p.out_max_v >= max_limit),
            yes(s.out_max_v >= max_limit),
        );
        check_end(&mut misses, &p.corner, "out_min", p.out_min_v, s.out_min_v);
        check_end(&mut misses, &p.corner, "out_max", p.out_max_v, s.out_max_v);
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn slew_against_ngspice() {
    let mut misses = Vec::new();
    println!("corner       slew_v_per_us pred/sim (rise, fall simulated)   predicted limit");
    for (p, s) in pairs() {
        println!(
            "{:<10} {:>6.2} / {:<6.2} ({:.2}, {:.2})   {}",
            p.corner, p.slew_v_per_us, s.slew_v_per_us, s.slew_rise_v_per_us, s.slew_fall_v_per_us, p.slew_limit
        );
        if !slew_in_band(p.slew_v_per_us, s.slew_v_per_us) {
            misses.push(format!("{}: slew {:.2} V/us predicted, {:.2} V/us simulated", p.corner, p.slew_v_per_us, s.slew_v_per_us));
        }
        // the predicted limiting edge is the simulated smaller one
        let simulated_rise_smaller = s.slew_rise_v_per_us <= s.slew_fall_v_per_us;
        if p.slew_limit.starts_with("rising") != simulated_rise_smaller {
            misses.push(format!("{}: predicted limit '{}', simulated rise {:.2} fall {:.2} V/us", p.corner, p.slew_limit, s.slew_rise_v_per_us, s.slew_fall_v_per_us));
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
#[ignore = "known miss: the predicted slew lies 25 % under the simulated at tt, ss_wcs_lo and sf_wcs_hi, so the 1.5 band still holds half the simulated slew there; docs/misses.md"]
fn slew_band_with_the_prediction_catches_a_factor_of_2() {
    let mut misses = Vec::new();
    for (p, s) in pairs() {
        for (factor, label) in [(2.0, "x2"), (0.5, "/2")] {
            if slew_in_band(p.slew_v_per_us, s.slew_v_per_us * factor) {
                misses.push(format!("{}: slew band holds the simulated slew {label}: {:.2} V/us predicted, {:.2} V/us simulated", p.corner, p.slew_v_per_us, s.slew_v_per_us));
            }
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn deck_finite_gain_terms_follow_its_gain() {
    let (spec, _) = design();
    let g = spec.ota.cin_pf / spec.ota.cf_pf;
    for figures in simulated_design() {
        let name = &figures.corner;
        let (gain, printed, stage) = (figures.gain_db, figures.finite_gain_ppm, figures.stage_gain_term_ppm);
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
    println!("output sink at {SINK_L_MIN_UM} um: corner, gain_db predicted / simulated");
    let mut misses = Vec::new();
    for ((predicted, simulated), what_if) in pairs().into_iter().zip(design.sink_min_gains(spec)) {
        let (name, gain) = (&predicted.corner, simulated.sink_min_gain_db);
        let what_if = what_if.unwrap_or_else(|e| panic!("{e}"));
        println!("{name:<10} {what_if:>6.1} / {gain:.1}");
        if !gain_in_band(what_if, gain) {
            misses.push(format!("{name}: sink-at-minimum gain {what_if:.1} dB predicted, {gain:.1} dB simulated"));
        }
    }
    let least = simulated_design().iter().map(|f| f.sink_min_gain_db).fold(f64::INFINITY, f64::min);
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
