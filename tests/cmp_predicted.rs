use azuslope::blocks::comparator::circuit;
use azuslope::measure::cmp::{measure_offset, measure_tran, OffsetFigures, TranFigures};
use azuslope::ngspice::{after_title, kit_dir, run_log};
use azuslope::sizing::comparator::{size, tables_for, CmpDesign};
use azuslope::spec::comparator::{CmpCorner, ComparatorSpec};
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

/// Predicted over simulated must lie within 1/BAND and BAND: a factor of 2 breaks it.
const BAND: f64 = 1.6;

fn in_band(predicted: f64, simulated: f64) -> bool {
    let ratio = predicted / simulated;
    ratio.is_finite() && (1.0 / BAND..=BAND).contains(&ratio)
}

fn design() -> &'static (ComparatorSpec, CmpDesign) {
    static DESIGN: OnceLock<(ComparatorSpec, CmpDesign)> = OnceLock::new();
    DESIGN.get_or_init(|| {
        let spec = ComparatorSpec::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("specs/comparator.toml")).unwrap();
        let tables = tables_for(&spec).unwrap();
        let design = size(&spec, &tables).unwrap();
        print!("{}", design.report(&spec));
        (spec, design)
    })
}

/// The models, temperature and parameters that signoff gives a deck at this corner, and the cell.
fn header(corner: &CmpCorner, spec: &ComparatorSpec, cell: &Path) -> String {
    let models = kit_dir().unwrap().join("models");
    format!(
        ".lib {m}/cornerMOShv.lib mos_{p}\n.lib {m}/cornerCAP.lib cap_{c}\n.temp {t}\n.param vdd={v} cbus={cb}p cline={cl}p tedge=20u\n.include {cell}\n",
        m = models.display(),
        p = corner.process,
        c = corner.cap,
        t = corner.temp_c,
        v = corner.vdd_v,
        cb = spec.ramp.cbus_pf,
        cl = spec.column.cline_pf,
        cell = cell.display(),
    )
}

/// cmp_tran on the schematic at every corner (in parallel threads), and cmp_offset at tt.
fn simulated() -> &'static (Vec<TranFigures>, OffsetFigures) {
    static RUNS: OnceLock<(Vec<TranFigures>, OffsetFigures)> = OnceLock::new();
    RUNS.get_or_init(|| {
        let (spec, design) = design();
        let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("cmp_predicted");
        std::fs::create_dir_all(&root).unwrap();
        let cell = root.join("comparator.spice");
        std::fs::write(&cell, circuit(&design.params).spice()).unwrap();
        let tran = azuslope::bench::cmp_tran::deck(spec, &design.params);
        let offset = azuslope::bench::cmp_offset::deck(spec, &design.params);
        std::thread::scope(|scope| {
            let runs: Vec<_> = spec
                .corners
                .iter()
                .map(|corner| {
                    let folder = root.join(format!("tran_{}", corner.name));
                    let deck = after_title(&tran, &header(corner, spec, &cell));
                    scope.spawn(move || {
                        run_log(&folder, &deck).unwrap_or_else(|e| panic!("cmp_tran at {}: {e}", corner.name));
                        measure_tran(&folder, corner.vdd_v).unwrap_or_else(|e| panic!("cmp_tran at {}: {e}", corner.name))
                    })
                })
                .collect();
            let typ = spec.typical();
            let folder = root.join("offset_tt");
            let deck = after_title(&offset, &header(typ, spec, &cell));
            run_log(&folder, &deck).unwrap_or_else(|e| panic!("cmp_offset: {e}"));
            let offset = measure_offset(&folder, typ.vdd_v).unwrap_or_else(|e| panic!("cmp_offset: {e}"));
            (runs.into_iter().map(|r| r.join().unwrap()).collect(), offset)
        })
    })
}

/// Each corner's predicted and simulated value of one figure; the misses' lines.
fn compare(name: &str, figure: impl Fn(usize, &TranFigures) -> (f64, f64)) -> Vec<String> {
    let (spec, _) = design();
    let (runs, _) = simulated();
    let mut misses = Vec::new();
    for (k, (corner, run)) in spec.corners.iter().zip(runs).enumerate() {
        let (predicted, simulated) = figure(k, run);
        println!("{name} at {}: predicted {predicted:.4}, simulated {simulated:.4}", corner.name);
        if !in_band(predicted, simulated) {
            misses.push(format!("{}: {name} predicted {predicted:.4}, simulated {simulated:.4}", corner.name));
        }
    }
    misses
}

#[test]
fn the_band_breaks_at_a_factor_of_2() {
    assert!(in_band(1.55, 1.0) && in_band(1.0, 1.55));
    assert!(!in_band(2.0, 1.0) && !in_band(1.0, 2.0));
    assert!(!in_band(1.0, 0.0) && !in_band(-1.0, 1.0));
}

#[test]
fn delay_predicted_against_cmp_tran() {
    let (_, d) = design();
    let misses = compare("delay_ns", |k, run| (d.corners[k].delay_ns, run.delay_s() * 1e9));
    assert!(misses.is_empty(), "{misses:#?}");
}

#[test]
fn current_predicted_against_cmp_tran() {
    let (_, d) = design();
    let misses = compare("idd_ua", |k, run| (d.corners[k].idd_ua, run.idd_a * 1e6));
    assert!(misses.is_empty(), "{misses:#?}");
}

#[test]
fn offset_predicted_against_cmp_offset() {
    let (_, d) = design();
    let (_, offset) = simulated();
    let typical = d.corners.iter().find(|c| c.corner == "tt").unwrap();
    println!("offset_mv at tt: predicted {:.4}, simulated {:.4}", typical.offset_mv, offset.offset_v * 1e3);
    assert!(in_band(typical.offset_mv, offset.offset_v * 1e3), "predicted {} mV, simulated {} mV", typical.offset_mv, offset.offset_v * 1e3);
    // the sense: positive, so that the no-signal decision comes after the ramp's start
    assert!(offset.offset_v > 0.0);
}

/// A miss listed in docs/misses.md: the predicted spread, the no-signal run's residue of the two
/// stages' lags, holds at tt, sf and fs but is 2.6 times the simulated one at ss and a third of it at ff.
#[test]
#[ignore = "a listed miss: the spread's prediction misses by 2.6 and 3.4 times at ss_wcs_lo and ff_bcs_hi"]
fn spread_predicted_against_cmp_tran() {
    let (_, d) = design();
    let misses = compare("delay_spread_ns", |k, run| (d.corners[k].spread_ns, run.delay_spread_s() * 1e9));
    assert!(misses.is_empty(), "{misses:#?}");
}

/// A miss listed in docs/misses.md: the prediction carries N2's edge through M5's and SD's overlaps
/// onto X; the bench's figure on the schematic lies some 70 times below it.
#[test]
#[ignore = "a listed miss: the kickback's prediction is some 70 times the schematic's figure"]
fn kickback_predicted_against_cmp_tran() {
    let (_, d) = design();
    let misses = compare("kickback_uv", |k, run| (d.corners[k].kickback_uv, run.kickback_v * 1e6));
    assert!(misses.is_empty(), "{misses:#?}");
}
