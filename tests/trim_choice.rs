use azuslope::bench::ramp::{choice, TrimProbe};
use azuslope::sizing::rampgen::trim_code;
use azuslope::spec::Spec;
use azuslope::{bench, ngspice};
use std::path::{Path, PathBuf};

fn folder(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("trim_choice").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// ngspice's `next` for `offset` (a control-language expression) measured at `code`.
fn deck_next(offset: &str, code: u32, name: &str) -> Result<f64, ngspice::NgspiceError> {
    let deck = format!("choice\nR1 a 0 1k\n.control\nop\nlet offset = {offset}\nlet code = {code}\n{}print next\n.endc\n.end\n", choice(0.5));
    ngspice::run(&folder(name), &deck)?.get("next")
}

fn deck_code(offset: f64, code: u32, name: &str) -> u32 {
    deck_next(&offset.to_string(), code, name).unwrap_or_else(|e| panic!("{name}: {e}")) as u32
}

#[test]
fn the_deck_chooses_as_the_sizing_does() {
    // from code 2 the boundary between codes c and c + 1 is 5 / (8.5 + c) % FS
    let mut cases = Vec::new();
    for c in 0..4u32 {
        let boundary = 5.0 / (8.5 + c as f64);
        cases.push((format!("above_{c}"), boundary * 1.001, 2, c));
        cases.push((format!("below_{c}"), boundary * 0.999, 2, c + 1));
    }
    // both end codes, codes wanted past both ends, and a start at an end code
    cases.push(("end_0".into(), 0.625, 2, 0));
    cases.push(("end_4".into(), 5.0 / 12.0, 2, 4));
    cases.push(("past_0".into(), 1.0, 2, 0));
    cases.push(("past_4".into(), 0.2, 2, 4));
    cases.push(("from_4".into(), 0.45 * 1.2, 4, trim_code(0.45, 2, 0.5).unwrap()));
    for (name, offset, code, want) in cases {
        assert_eq!(trim_code(offset, code, 0.5), Ok(want), "{name}: sizing");
        assert_eq!(deck_code(offset, code, &name), want, "{name}: deck");
    }
}

/// A measured offset that is not a positive number must stop the deck rather than give a code, as
/// it stops the sizing's trim_code.
#[test]
fn the_deck_refuses_a_garbled_offset() {
    let mut chosen = Vec::new();
    for (name, offset) in [("garbled_negative", "-0.45"), ("garbled_zero", "0")] {
        assert!(trim_code(offset.parse().unwrap(), 2, 0.5).is_err(), "{name}: sizing");
        let next = deck_next(offset, 2, name);
        println!("{name}: offset {offset} % FS, deck gives {next:?}");
        if let Ok(code) = next {
            chosen.push(format!("{name}: offset {offset} % FS gave code {code}"));
        }
    }
    assert!(chosen.is_empty(), "{}", chosen.join("\n"));
}

fn run_ramp(spec: &Spec, probe: &TrimProbe, name: &str) -> (u32, u32) {
    let corner = spec.corners.iter().find(|c| c.name == "tt").unwrap();
    let tables = azuslope::sizing::ota::tables_for(spec).unwrap();
    let design = azuslope::sizing::rampgen::size(spec, &tables).unwrap();
    let ota = azuslope::blocks::ota::circuit(&azuslope::sizing::ota::size(spec).unwrap().params).spice();
    let ramp = azuslope::blocks::rampgen::circuit(&design.params).spice();
    let deck = ngspice::after_title(&bench::ramp::deck(spec, probe), &format!("{}{ota}{ramp}", ngspice::header(corner, spec).unwrap()));
    let figures = ngspice::run(&folder(name), &deck).unwrap_or_else(|e| panic!("{name}: {e}"));
    (figures.get("trim_start").unwrap() as u32, figures.get("trim_code").unwrap() as u32)
}

/// A probe that predicts 30 % too much offset starts two codes low; the measured offset brings the
/// deck back to the code that the true prediction starts at and keeps.
#[test]
fn a_wrong_start_is_searched_back_at_tt() {
    let spec = Spec::load(Path::new("specs/rampgen.toml")).unwrap();
    let tables = azuslope::sizing::ota::tables_for(&spec).unwrap();
    let probe = azuslope::sizing::rampgen::size(&spec, &tables).unwrap().trim_probe(&spec);
    let skewed = TrimProbe { offset_tt_pct: probe.offset_tt_pct * 1.3, ..probe.clone() };
    let ((start, code), (skewed_start, skewed_code)) = std::thread::scope(|scope| {
        let a = scope.spawn(|| run_ramp(&spec, &probe, "true_probe"));
        let b = scope.spawn(|| run_ramp(&spec, &skewed, "skewed_probe"));
        (a.join().unwrap(), b.join().unwrap())
    });
    println!("true probe: start {start}, code {code}; skewed probe: start {skewed_start}, code {skewed_code}");
    assert_eq!(start, code);
    assert!(skewed_start < code, "{skewed_start}");
    assert_eq!(skewed_code, code);
}

/// The offset at every trim code at tt, held at its code (search = 0), against the sizing's
/// prediction within 5 %: a step of 10 % of the nominal offset, so a tap one off fails.
#[test]
fn the_offset_of_every_code_against_its_prediction_at_tt() {
    let spec = Spec::load(Path::new("specs/rampgen.toml")).unwrap();
    let corner = spec.corners.iter().find(|c| c.name == "tt").unwrap();
    let tables = azuslope::sizing::ota::tables_for(&spec).unwrap();
    let design = azuslope::sizing::rampgen::size(&spec, &tables).unwrap();
    let predicted = design.typical().offset_by_code_pct;
    let ota = azuslope::blocks::ota::circuit(&azuslope::sizing::ota::size(&spec).unwrap().params).spice();
    let ramp = azuslope::blocks::rampgen::circuit(&design.params).spice();
    let deck = bench::ramp::deck(&spec, &design.trim_probe(&spec));
    assert_eq!(deck.matches("let trim_start = next\n").count(), 1);
    assert_eq!(deck.matches(".param search=1\n").count(), 1);
    let simulated: Vec<f64> = std::thread::scope(|scope| {
        let runs: Vec<_> = (0..5u32)
            .map(|code| {
                let held = deck.replace("let trim_start = next\n", &format!("let next = {code}\nlet trim_start = next\n")).replace(".param search=1\n", ".param search=0\n");
                let deck = ngspice::after_title(&held, &format!("{}{ota}{ramp}", ngspice::header(corner, &spec).unwrap()));
                let dir = folder(&format!("code_{code}"));
                scope.spawn(move || {
                    let _ = std::fs::remove_file(dir.join(bench::ramp::WAVEFORMS));
                    let figures = ngspice::run(&dir, &deck).unwrap_or_else(|e| panic!("code {code}: {e}"));
                    assert_eq!(figures.get("trim_code").unwrap() as u32, code);
                    let post = azuslope::measure::ramp::measure(&dir, corner.vdd_v).unwrap().offset_pct;
                    // the deck's own offset, which picks the code, agrees with the post step's
                    let own = figures.get("trim_offset_pct").unwrap();
                    assert!((own / post - 1.0).abs() < 0.01, "code {code}: the deck reads {own}, the post step {post}");
                    post
                })
            })
            .collect();
        runs.into_iter().map(|r| r.join().unwrap()).collect()
    });
    for (code, (p, s)) in predicted.iter().zip(&simulated).enumerate() {
        println!("code {code}: predicted {p:.4} % FS, simulated {s:.4} % FS");
        assert!((p / s - 1.0).abs() <= 0.05, "code {code}: predicted {p}, simulated {s}");
    }
    // each step is a tenth of the nominal code's offset
    for code in 0..4 {
        let step = (simulated[code + 1] - simulated[code]) / simulated[2];
        assert!((step - 0.1).abs() < 0.02, "step {code}: {step}");
    }
}
