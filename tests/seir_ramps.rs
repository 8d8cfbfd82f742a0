use azuslope::seir::case::Case;
use azuslope::seir::simulated::{levels_lsb, run, SimulatedRamps};
use azuslope::seir::estimate::inl_error;
use azuslope::spec::Spec;
use azuslope::{bench, ngspice};
use std::path::{Path, PathBuf};

/// The histogram test's own error is the largest of 65535 level errors of about 0.13 LSB each (1 LSB
/// of noise, 32 samples a code: sqrt(1 / (sqrt(pi) 32)) = 0.13), near 0.7 LSB.
const AGREE_LSB: f64 = 1.0;
/// SEIR's levels differ from the test's by SEIR's own error: the offset between the ramps changes by a
/// few tenths of an LSB over the window, which SEIR magnifies by span / (8 Delta), about 24, to a few
/// LSB. A doubled offset moves every level by Delta / 2, about 170 LSB, and a reversed one by Delta.
const LEVELS_LSB: f64 = 40.0;

#[test]
fn seir_on_the_schematic_ramps_against_a_histogram_test_at_tt() {
    let spec = Spec::load(Path::new("specs/rampgen.toml")).unwrap();
    let corner = spec.corners.iter().find(|c| c.name == "tt").unwrap();
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("seir_ramps");
    std::fs::create_dir_all(&folder).unwrap();
    let ota = azuslope::blocks::ota::circuit(&azuslope::sizing::ota::size(&spec).unwrap().params).spice();
    let tables = azuslope::sizing::ota::tables_for(&spec).unwrap();
    let ramp = azuslope::blocks::rampgen::circuit(&azuslope::sizing::rampgen::size(&spec, &tables).unwrap().params).spice();
    let deck = ngspice::after_title(&bench::seir::deck(&spec, &probe(&spec)), &format!("{}{ota}{ramp}", ngspice::header(corner, &spec).unwrap()));
    ngspice::run_log(&folder, &deck).unwrap_or_else(|e| panic!("{e}"));

    let case = Case::load(Path::new("tests/cases/seir/random_dnl_16bit_10lsb.toml")).unwrap();
    let ramps = SimulatedRamps::read(&folder, corner.vdd_v).unwrap_or_else(|e| panic!("{e}"));
    let outcome = run(&case, &ramps).unwrap();
    println!("{}", outcome.report());

    // the figure and its second estimate
    assert!((outcome.inl_error - outcome.against_histogram).abs() <= AGREE_LSB, "{} against {}", outcome.inl_error, outcome.against_histogram);
    assert!(outcome.histogram_error < AGREE_LSB, "the histogram test alone is {} LSB off", outcome.histogram_error);
    // a figure twice too large would leave the band: it lies the figure itself away from the
    // histogram's, so the figure must be larger than the band
    assert!(outcome.inl_error > AGREE_LSB, "{}", outcome.inl_error);

    // levels code by code, then with a doubled and with a reversed offset
    assert!(outcome.levels_against_histogram <= LEVELS_LSB, "{}", outcome.levels_against_histogram);
    let (t1, t2) = &outcome.times;
    let delta = outcome.estimate.delta;
    for (name, wrong) in [("doubled", 2.0 * delta), ("reversed", -delta)] {
        let levels = levels_lsb(&outcome.estimate, t1, t2, wrong, outcome.ramp1_lsb).unwrap();
        let off = inl_error(&levels, &outcome.histogram_levels).unwrap();
        assert!(off > LEVELS_LSB, "{name} offset: levels only {off} LSB off");
        println!("{name} offset: levels {off:.1} LSB off");
    }
}

/// The trim probes of the design that `azuslope build` sizes.
fn probe(spec: &Spec) -> bench::ramp::TrimProbe {
    let tables = azuslope::sizing::ota::tables_for(spec).unwrap();
    azuslope::sizing::rampgen::size(spec, &tables).unwrap_or_else(|e| panic!("{e}")).trim_probe(spec)
}
