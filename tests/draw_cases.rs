//! The two faults of the random draw (seed 20261223) that no row caught on the schematic of 6eb083d,
//! each written as a case and run through the ramp bench at tt ("Design review of the ramp generator
//! plan", second review, C3).
//!
//! - A short across one lower segment of the offset string lowers the tap, and with it VRAMP and
//!   the OTA's inputs, by one coarse segment (Is R_u); the offset T0 - T1 is unchanged, so every
//!   row keeps its margin. It stays listed (azuslope:draw:string_segment_short).
//! - The PMOS half of VOM's reset gate left open: the NMOS half alone set VOM to VL. Each reset is
//!   now one device (PMOS to VH, NMOS to VL); the case shows that the transmission gate it replaced
//!   gives the same figures.

use azuslope::blocks::{ota, rampgen};
use azuslope::measure::ramp::{measure, RampFigures};
use azuslope::sizing::{ota as ota_sizing, rampgen as sizing};
use azuslope::spec::Spec;
use azuslope::{bench, ngspice};
use std::path::{Path, PathBuf};

fn run(spec: &Spec, cells: &str, name: &str) -> RampFigures {
    let corner = &spec.corners[0];
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("draw_cases").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    let _ = std::fs::remove_file(folder.join(bench::ramp::WAVEFORMS));
    let deck = ngspice::after_title(&bench::ramp::deck(spec, &probe(spec)), &format!("{}{cells}", ngspice::header(corner, spec).unwrap()));
    ngspice::run_log(&folder, &deck).unwrap_or_else(|e| panic!("{name}: {e}"));
    measure(&folder, corner.vdd_v).unwrap_or_else(|e| panic!("{name}: {e}"))
}

/// The netlist with exactly one line replaced.
fn with_line(netlist: &str, starts: &str, replacement: &str) -> String {
    assert_eq!(netlist.lines().filter(|l| l.starts_with(starts)).count(), 1, "{starts}");
    netlist.lines().map(|l| if l.starts_with(starts) { replacement.to_string() } else { l.to_string() }).collect::<Vec<_>>().join("\n") + "\n"
}

#[test]
fn draw_cases_at_tt() {
    let spec = Spec::load(Path::new("specs/rampgen.toml")).unwrap();
    let tables = ota_sizing::tables_for(&spec).unwrap();
    let design = sizing::size(&spec, &tables).unwrap_or_else(|e| panic!("{e}"));
    let ota_cell = ota::circuit(&ota_sizing::size(&spec).unwrap_or_else(|e| panic!("{e}")).params).spice();
    let netlist = rampgen::circuit(&design.params).spice();
    assert!(design.params.string.coarse > 8);
    let shorted = with_line(&netlist, "XR20 ", "RSHORT S19 S20 1m");
    let gates = with_line(&netlist, "XMR2 ", "XMR2N VOM RST VL VSS sg13_hv_nmos w=1u l=0.5u ng=1\nXMR2P VOM RSTB VL VDD sg13_hv_pmos w=2u l=0.5u ng=1");
    let gates = with_line(&gates, "XMR1 ", "XMR1N VOP RST VH VSS sg13_hv_nmos w=1u l=0.5u ng=1\nXMR1P VOP RSTB VH VDD sg13_hv_pmos w=2u l=0.5u ng=1");
    let figures: Vec<RampFigures> = std::thread::scope(|scope| {
        let handles: Vec<_> = [("design", &netlist), ("segment_short", &shorted), ("reset_gates", &gates)]
            .into_iter()
            .map(|(name, cell)| {
                let (spec, cells) = (&spec, format!("{ota_cell}{cell}"));
                scope.spawn(move || run(spec, &cells, name))
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap()).collect()
    });
    let (design_run, short_run, gates_run) = (&figures[0], &figures[1], &figures[2]);
    for (name, f) in [("design", design_run), ("segment_short", short_run), ("reset_gates", gates_run)] {
        println!(
            "{name:<14} offset_pct {:.4}  swing_v {:.4}  vramp_min_v {:.4}  vramp_max_v {:.4}  ota_cm_v {:.4} to {:.4}",
            f.offset_pct, f.swing_v, f.vramp_min_v, f.vramp_max_v, f.ota_cm_min_v, f.ota_cm_max_v
        );
    }

    // the short: VRAMP and the OTA's inputs one segment lower, within a third of a segment
    let segment_v = 2e-6 * design.segment_ohm;
    for (figure, drop) in [
        ("vramp_min_v", design_run.vramp_min_v - short_run.vramp_min_v),
        ("vramp_max_v", design_run.vramp_max_v - short_run.vramp_max_v),
        ("ota_cm_v least", design_run.ota_cm_min_v - short_run.ota_cm_min_v),
    ] {
        assert!((drop / segment_v - 1.0).abs() < 1.0 / 3.0, "{figure}: drop {drop:.4} V against one segment {segment_v:.4} V");
    }
    assert!((short_run.offset_pct - design_run.offset_pct).abs() < 0.005, "offset moved: {} {}", design_run.offset_pct, short_run.offset_pct);

    // the transmission gates: the same figures as the single-device resets
    for (figure, a, b) in [
        ("swing_v", design_run.swing_v, gates_run.swing_v),
        ("vramp_min_v", design_run.vramp_min_v, gates_run.vramp_min_v),
        ("vramp_max_v", design_run.vramp_max_v, gates_run.vramp_max_v),
        ("ota_cm_v greatest", design_run.ota_cm_max_v, gates_run.ota_cm_max_v),
    ] {
        assert!((a - b).abs() < 2e-3, "{figure}: single devices {a:.4} V, transmission gates {b:.4} V");
    }
    assert!((design_run.offset_pct - gates_run.offset_pct).abs() < 0.005);
}

/// The trim probes of the design that `azuslope build` sizes.
fn probe(spec: &Spec) -> bench::ramp::TrimProbe {
    let tables = azuslope::sizing::ota::tables_for(spec).unwrap();
    azuslope::sizing::rampgen::size(spec, &tables).unwrap_or_else(|e| panic!("{e}")).trim_probe(spec)
}
