use azuslope::blocks::{ota, rampgen};
use azuslope::measure::ramp::{measure, RampFigures};
use azuslope::sizing::{ota as ota_sizing, rampgen as sizing};
use azuslope::spec::{Corner, Spec};
use azuslope::{bench, ngspice};
use std::path::{Path, PathBuf};

/// Swing and offset: within 5% (the offset window leaves about 9% once the cap corner is spent).
const CLOSE: f64 = 0.05;

fn close(predicted: f64, simulated: f64) -> bool {
    (predicted / simulated - 1.0).abs() <= CLOSE
}

/// The factor-of-2 band: within x1.5 either way.
fn factor_band(predicted: f64, simulated: f64) -> bool {
    let ratio = predicted / simulated;
    (1.0 / 1.5..=1.5).contains(&ratio)
}

/// The ends of VRAMP's range: within 0.03 V either way.
const END_V: f64 = 0.03;

fn end_band(predicted: f64, simulated: f64) -> bool {
    (predicted - simulated).abs() <= END_V
}

/// The OTA's input common mode: its excursion over the windows within 10%, so that a rise of
/// g S/2 in place of g/(1 + g) S/2, (1 + g) = 1.7 times too large, falls outside.
const CM_EXCURSION: f64 = 0.10;

fn cm_band(predicted: f64, simulated: f64) -> bool {
    (predicted / simulated - 1.0).abs() <= CM_EXCURSION
}

/// The ramp bench's figures and the trim code that its search chose.
fn run_corner(spec: &Spec, corner: &Corner, cells: &str, folder: &Path) -> (RampFigures, usize) {
    let deck = ngspice::after_title(&bench::ramp::deck(spec, &probe(spec)), &format!("{}{cells}", ngspice::header(corner, spec).unwrap()));
    let _ = std::fs::remove_file(folder.join(bench::ramp::WAVEFORMS));
    let log = ngspice::run_log(folder, &deck).unwrap_or_else(|e| panic!("{}: {e}", corner.name));
    let code = ngspice::parse(folder, &log).and_then(|f| f.get("trim_code")).unwrap_or_else(|e| panic!("{}: {e}", corner.name));
    assert!(code >= 0.0 && code.fract() == 0.0, "{}: trim_code {code}", corner.name);
    (measure(folder, corner.vdd_v).unwrap_or_else(|e| panic!("{}: {e}", corner.name)), code as usize)
}

/// Review findings R1, R2 and R6 (swing and offset), C2 (the OTA's input common mode) and K2 (the
/// reset's time constant), on the schematic at every corner.
#[test]
fn ramp_predicted_against_ngspice() {
    let spec = Spec::load(Path::new("specs/rampgen.toml")).unwrap();
    let tables = ota_sizing::tables_for(&spec).unwrap();
    let predicted = sizing::size(&spec, &tables).unwrap();
    let design = ota_sizing::size(&spec).unwrap_or_else(|e| panic!("{e}"));
    let cells = format!("{}{}", ota::circuit(&design.params).spice(), rampgen::circuit(&predicted.params).spice());
    let root = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("ramp_predicted");
    let runs: Vec<(RampFigures, usize)> = std::thread::scope(|scope| {
        let handles: Vec<_> = spec
            .corners
            .iter()
            .map(|corner| {
                let (spec, cells, folder) = (&spec, &cells, root.join(&corner.name));
                std::fs::create_dir_all(&folder).unwrap();
                scope.spawn(move || run_corner(spec, corner, cells, &folder))
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap()).collect()
    });
    let simulated: Vec<RampFigures> = runs.iter().map(|(figures, _)| figures.clone()).collect();
    // The offset is predicted at each trim code and compared at the code that the bench's search
    // chose: where the corner's offset lies near the middle between two codes, which of them the
    // search picks is the trim's own matter (tests/trim_choice.rs).
    for ((corner, p), (_, code)) in spec.corners.iter().zip(&predicted.corners).zip(&runs) {
        if *code != p.trim_code as usize {
            println!("{}: the search chose trim code {code}, the prediction {}", corner.name, p.trim_code);
        }
    }
    let mut misses = Vec::new();
    for ((corner, p), s) in spec.corners.iter().zip(&predicted.corners).zip(&simulated) {
        println!("{:<16} reset tau {:.1} / {:.1} ns, slew {:.1} ns predicted, memory {:.2e} / {:.2e} (pred / sim)", corner.name, p.reset_tau_s * 1e9, s.reset_tau_s * 1e9, p.reset_slew_s * 1e9, p.reset_memory, s.reset_memory);
    }
    println!("corner       swing_v pred/sim   offset_pct pred/sim   vramp_min_v pred/sim   vramp_max_v pred/sim   fs_v pred/sim   ota_cm_v least pred/sim   greatest pred/sim");
    for (((corner, p), s), (_, code)) in spec.corners.iter().zip(&predicted.corners).zip(&simulated).zip(&runs) {
        let offset_at_code = p.offset_by_code_pct[*code];
        println!(
            "{:<12} {:.3} / {:.3}      {:.3} / {:.3}         {:.3} / {:.3}                 {:.3} / {:.3}          {:.3} / {:.3}   {:.3} / {:.3}             {:.3} / {:.3}",
            corner.name, p.swing_v, s.swing_v, offset_at_code, s.offset_pct, p.vramp_min_v, s.vramp_min_v, p.vramp_max_v, s.vramp_max_v, p.fs_v, s.fs_v,
            p.ota_cm_min_v, s.ota_cm_min_v, p.ota_cm_max_v, s.ota_cm_max_v
        );
        let (cm_predicted, cm_simulated) = (p.ota_cm_max_v - p.ota_cm_min_v, s.ota_cm_max_v - s.ota_cm_min_v);
        for (name, ok) in [
            ("swing_v", close(p.swing_v, s.swing_v)),
            ("offset_pct", close(offset_at_code, s.offset_pct)),
            ("vramp_min_v", end_band(p.vramp_min_v, s.vramp_min_v)),
            ("vramp_max_v", end_band(p.vramp_max_v, s.vramp_max_v)),
            ("fs_v", factor_band(p.fs_v, s.fs_v)),
            ("ota_cm_v excursion", cm_band(cm_predicted, cm_simulated)),
            ("ota_cm_v least", (p.ota_cm_min_v - s.ota_cm_min_v).abs() <= CM_EXCURSION * cm_simulated),
            ("reset_tau", factor_band(p.reset_tau_s, s.reset_tau_s)),
        ] {
            if !ok {
                misses.push(format!("{}: {name} outside its band (figures above)", corner.name));
            }
        }
        // the bands refuse the simulated figure doubled or halved
        for (value, band) in [(s.swing_v, close as fn(f64, f64) -> bool), (s.offset_pct, close), (s.fs_v, factor_band), (s.reset_tau_s, factor_band)] {
            assert!(!band(2.0 * value, value) && !band(0.5 * value, value), "{}: a band takes a factor of 2", corner.name);
        }
        // the end bands refuse either end moved by 31 mV
        for value in [s.vramp_min_v, s.vramp_max_v] {
            assert!(!end_band(value + 0.031, value) && !end_band(value - 0.031, value), "{}: an end band takes 31 mV", corner.name);
        }
        // a swapped offset sense (ramp 2 above ramp 1) is refused
        assert!(!close(offset_at_code, -s.offset_pct));
        // the excursion band refuses the factor 1 + g of the first-cut g S/2
        let g = predicted.g;
        assert!(!cm_band((1.0 + g) * cm_simulated, cm_simulated) && !cm_band(cm_simulated / (1.0 + g), cm_simulated), "{}", corner.name);
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

#[test]
fn bands_at_their_edges() {
    assert!(close(1.049, 1.0) && close(0.951, 1.0));
    assert!(!close(1.051, 1.0) && !close(0.949, 1.0));
    assert!(factor_band(1.49, 1.0) && factor_band(1.0 / 1.49, 1.0));
    assert!(!factor_band(1.51, 1.0) && !factor_band(1.0 / 1.51, 1.0));
    assert!(end_band(0.328 + 0.029, 0.328) && end_band(0.328 - 0.029, 0.328));
    assert!(!end_band(0.328 + 0.031, 0.328) && !end_band(0.328 - 0.031, 0.328));
    assert!(!end_band(f64::NAN, 0.328) && !end_band(0.328, f64::NAN));
    assert!(cm_band(1.099, 1.0) && cm_band(0.901, 1.0));
    assert!(!cm_band(1.101, 1.0) && !cm_band(0.899, 1.0));
}

/// The trim probes of the design that `azuslope build` sizes.
fn probe(spec: &Spec) -> bench::ramp::TrimProbe {
    let tables = azuslope::sizing::ota::tables_for(spec).unwrap();
    azuslope::sizing::rampgen::size(spec, &tables).unwrap_or_else(|e| panic!("{e}")).trim_probe(spec)
}

/// The sizing refuses a reset whose predicted memory passes rampgen.reset_memory_max, naming
/// rampgen.reset_ua: a limit just under the design's largest memory fails, one just over it passes.
#[test]
fn reset_memory_either_side_of_its_limit() {
    let mut spec = Spec::load(Path::new("specs/rampgen.toml")).unwrap();
    let tables = ota_sizing::tables_for(&spec).unwrap();
    let design = sizing::size(&spec, &tables).unwrap_or_else(|e| panic!("{e}"));
    let most = sizing::worst_reset(&design).unwrap().reset_memory;
    assert!(most > 0.0 && most < spec.rampgen.reset_memory_max, "{most}");
    spec.rampgen.reset_memory_max = most * 0.999;
    let refused = sizing::judge(&design, &spec).unwrap_err();
    assert_eq!(refused.key, "rampgen.reset_ua", "{refused}");
    spec.rampgen.reset_memory_max = most * 1.001;
    sizing::judge(&design, &spec).unwrap_or_else(|e| panic!("{e}"));
}

/// worst_reset picks the greatest memory in either order of two unequal ones, and a memory that is
/// not a number before any other.
#[test]
fn worst_reset_in_both_orders() {
    let spec = Spec::load(Path::new("specs/rampgen.toml")).unwrap();
    let tables = ota_sizing::tables_for(&spec).unwrap();
    let base = sizing::size(&spec, &tables).unwrap_or_else(|e| panic!("{e}"));
    let with = |first: f64, second: f64| {
        let mut design = base.clone();
        for prediction in design.corners.iter_mut().chain(design.corners_low.iter_mut()).chain(design.corners_high.iter_mut()) {
            prediction.reset_memory = 1e-12;
        }
        design.corners[0].reset_memory = first;
        design.corners[1].reset_memory = second;
        design
    };
    for (first, second, picked) in [(2e-7, 3e-7, 1), (3e-7, 2e-7, 0), (f64::NAN, 3e-7, 0), (3e-7, f64::NAN, 1)] {
        let design = with(first, second);
        assert_eq!(sizing::worst_reset(&design).unwrap().corner, design.corners[picked].corner, "{first} {second}");
    }
}
