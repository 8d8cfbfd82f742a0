use azuslope::measure::MeasureError;
use azuslope::measure::ramp::{RampFigures, measure};
use std::path::{Path, PathBuf};
use std::process::Command;

const VDD_V: f64 = 3.3;
// Limits of the specification's rows (Specification of the ramp generator).
const SLOPE_MISMATCH_MAX_PCT: f64 = 1.0;
const DEVIATION_MAX_PCT: f64 = 2.0;
const OFFSET_MIN_PCT: f64 = 0.4;
const OFFSET_MAX_PCT: f64 = 0.6;
const SWING_MIN_V: f64 = 2.0;
const IDD_MAX_UA: f64 = 150.0;
// Limits of the project's range rows (specs/rampgen.toml: ota.output_headroom_v, ota.output_min_v,
// ota.input_cm_min_v and ota.input_cm_max_v).
const HEADROOM_MIN_V: f64 = 0.2;
const FLOOR_MIN_V: f64 = 0.25;
const OTA_CM_MIN_V: f64 = 0.25;
const OTA_CM_MAX_V: f64 = 1.55;
// The files hold 8 or 9 significant digits; these bands are far below the 1% steps around each limit.
const PCT_BAND: f64 = 1e-5;
const V_BAND: f64 = 1e-6;
const UA_BAND: f64 = 1e-4;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/measure").join(name)
}

fn figures(name: &str) -> RampFigures {
    measure(&case(name), VDD_V).unwrap_or_else(|error| panic!("{name}: {error}"))
}

fn assert_near(name: &str, figure: &str, measured: f64, hand: f64, band: f64) {
    println!("{name}: {figure} measured {measured:.7} hand {hand:.7}");
    assert!((measured - hand).abs() <= band, "{name}: {figure} = {measured}, hand figure {hand} (band {band})");
}

/// Measure a case that must fail; the error must name its file and say `part` (and `line` if given).
fn assert_fails(name: &str, line: Option<usize>, part: &str) -> String {
    let error = match measure(&case(name), VDD_V) {
        Ok(figures) => panic!("{name} must fail but measured {figures:?}"),
        Err(error) => error,
    };
    let shown = error.to_string();
    println!("{name}: {shown}");
    let file = case(name).join("ramp.txt");
    match &error {
        MeasureError::File { file: named, line: found, .. } => {
            assert_eq!(named, &file, "{shown}");
            if line.is_some() {
                assert_eq!(*found, line, "{shown}");
            }
        }
        other => panic!("{name}: not a file error: {other}"),
    }
    assert!(shown.contains(&file.display().to_string()), "{shown}");
    assert!(shown.contains(part), "`{part}` missing from: {shown}");
    shown
}

/// The nominal case: tedge 20 us, DIR toggling at 20, 40, 60, 80 and 100 us (low first), Vd = +-0.12 V/us
/// from +1.2 V. Ramp 1 is the falling-Vd edge 40-60 us (SEL low) and ramp 2 the edge 80-100 us (SEL
/// high), with windows 41-59 and 81-99 us; VRAMP = 0.25 V + 0.12 V/us tau, ramp 2 lower by delta, so
/// FS = 0.12 x 18 = 2.16 V. Samples lie at odd us and at the events.
#[test]
fn triangle_hand_figures() {
    let f = figures("triangle");
    assert_eq!(f.rising_edge_s, (20e-6, 40e-6));
    assert_eq!(f.ramp1_edge_s, (40e-6, 60e-6));
    assert_eq!(f.ramp2_edge_s, (80e-6, 100e-6));
    assert_eq!(f.cm_instants_s, (20e-6, 100e-6));
    // FS = 0.12 V/us x 18 us.
    assert_near("triangle", "fs_v", f.fs_v, 2.16, V_BAND);
    // Equal and opposite slopes; straight ramps.
    assert_near("triangle", "slope_mismatch_pct", f.slope_mismatch_pct, 0.0, PCT_BAND);
    assert_near("triangle", "deviation_pct", f.deviation_pct, 0.0, PCT_BAND);
    // delta = 0.5% x 2.16 V = 10.8 mV below ramp 1.
    assert_near("triangle", "offset_pct", f.offset_pct, 0.5, PCT_BAND);
    // Vd from +1.2 V to -1.2 V and back over 40-80 us.
    assert_near("triangle", "swing_v", f.swing_v, 2.4, V_BAND);
    // -i(vdd) = 20 uA + 0.5 uA/us t, mean over 40-80 us: 20 + 0.5 x 60.
    assert_near("triangle", "idd_ua", f.idd_ua, 50.0, UA_BAND);
    // cm = 1.65 V + 0.5 mV/us t, at 100 us minus at 20 us: 0.5 mV/us x 80 us.
    assert_near("triangle", "cm_drift_v", f.cm_drift_v, 0.04, V_BAND);
    // Lowest: ramp 2's tap, 0.25 - 0.0108 V; highest: end of ramp 1, 0.25 + 0.12 x 20 V.
    assert_near("triangle", "vramp_min_v", f.vramp_min_v, 0.2392, V_BAND);
    assert_near("triangle", "vramp_max_v", f.vramp_max_v, 2.65, V_BAND);
    assert_near("triangle", "vramp_headroom_v", f.vramp_headroom_v, 3.3 - 2.65, V_BAND);
    // OTA input cm = 0.25 V + 0.12/2 V/us tau: least at a window's start (tau = 1 us), greatest at its end (19 us).
    assert_near("triangle", "ota_cm_min_v", f.ota_cm_min_v, 0.31, V_BAND);
    assert_near("triangle", "ota_cm_max_v", f.ota_cm_max_v, 1.39, V_BAND);
}

#[test]
fn slope_mismatch_hand_figure() {
    // |0.100 - 0.099| / ((0.100 + 0.099) / 2) = 0.001 / 0.0995.
    let f = figures("slope_1p005");
    assert_near("slope_1p005", "slope_mismatch_pct", f.slope_mismatch_pct, 0.1 / 0.0995, PCT_BAND);
}

#[test]
fn parabola_deviation_hand_figure() {
    // 0.0005 V/us^2 (tau - 10 us)^2 sampled every 2 us over 41-59 us: its line is its mean,
    // a (18^2/12 + 2^2/6); at the window's ends it lies a (18^2 - 2^2)/6 = 26.667 mV above it.
    let f = figures("parabola");
    assert_near("parabola", "fs_v", f.fs_v, 2.16, V_BAND);
    let hand_pct = 0.0005 * (18.0f64.powi(2) - 2.0f64.powi(2)) / 6.0 / 2.16 * 100.0;
    assert_near("parabola", "deviation_pct", f.deviation_pct, hand_pct, PCT_BAND);
    assert_near("parabola", "deviation1_pct", f.deviation1_pct, hand_pct, PCT_BAND);
    assert_near("parabola", "deviation2_pct", f.deviation2_pct, hand_pct, PCT_BAND);
    // The same parabola on both ramps leaves the offset alone.
    assert_near("parabola", "offset_pct", f.offset_pct, 0.5, PCT_BAND);
}

#[test]
fn slope_mismatch_either_side_of_its_limit() {
    for (name, s_fall, hand_pct) in [
        ("slope_0p99", -0.1f64 * (1.0 - 2.0 * 0.0099 / 2.0099), 0.99),
        ("slope_1p01", -0.1f64 * (1.0 - 2.0 * 0.0101 / 2.0101), 1.01),
    ] {
        let formula_pct = (0.1 + s_fall).abs() / ((0.1 - s_fall) / 2.0) * 100.0;
        assert!((formula_pct - hand_pct).abs() < 1e-9, "{name}: slopes give {formula_pct}%");
        let f = figures(name);
        assert_near(name, "slope_mismatch_pct", f.slope_mismatch_pct, hand_pct, PCT_BAND);
    }
    assert!(figures("slope_0p99").slope_mismatch_pct < SLOPE_MISMATCH_MAX_PCT);
    assert!(figures("slope_1p01").slope_mismatch_pct > SLOPE_MISMATCH_MAX_PCT);
}

#[test]
fn deviation_either_side_of_its_limit() {
    for (name, hand_pct) in [("deviation_1p98", 1.98), ("deviation_2p02", 2.02)] {
        assert_near(name, "deviation_pct", figures(name).deviation_pct, hand_pct, PCT_BAND);
    }
    assert!(figures("deviation_1p98").deviation_pct < DEVIATION_MAX_PCT);
    assert!(figures("deviation_2p02").deviation_pct > DEVIATION_MAX_PCT);
}

#[test]
fn deviation_reports_the_worse_ramp_in_both_orders() {
    let first = figures("deviation_ramp1_worse");
    assert_near("deviation_ramp1_worse", "deviation1_pct", first.deviation1_pct, 1.5, PCT_BAND);
    assert_near("deviation_ramp1_worse", "deviation2_pct", first.deviation2_pct, 1.0, PCT_BAND);
    assert_near("deviation_ramp1_worse", "deviation_pct", first.deviation_pct, 1.5, PCT_BAND);
    let second = figures("deviation_ramp2_worse");
    assert_near("deviation_ramp2_worse", "deviation1_pct", second.deviation1_pct, 1.0, PCT_BAND);
    assert_near("deviation_ramp2_worse", "deviation2_pct", second.deviation2_pct, 1.5, PCT_BAND);
    assert_near("deviation_ramp2_worse", "deviation_pct", second.deviation_pct, 1.5, PCT_BAND);
}

#[test]
fn offset_either_side_of_both_limits() {
    for (name, hand_pct) in
        [("offset_0p396", 0.396), ("offset_0p404", 0.404), ("offset_0p594", 0.594), ("offset_0p606", 0.606)]
    {
        assert_near(name, "offset_pct", figures(name).offset_pct, hand_pct, PCT_BAND);
    }
    assert!(figures("offset_0p396").offset_pct < OFFSET_MIN_PCT);
    assert!(figures("offset_0p404").offset_pct > OFFSET_MIN_PCT);
    assert!(figures("offset_0p594").offset_pct < OFFSET_MAX_PCT);
    assert!(figures("offset_0p606").offset_pct > OFFSET_MAX_PCT);
}

#[test]
fn swapped_sel_sense_gives_a_negative_offset() {
    // Ramp 2 (SEL high) lies 0.5% FS above ramp 1.
    let f = figures("sel_swapped");
    assert_near("sel_swapped", "offset_pct", f.offset_pct, -0.5, PCT_BAND);
}

#[test]
fn swing_either_side_of_its_limit() {
    // Vd +-0.099 and +-0.101 V/us over 20 us edges.
    for (name, hand_v) in [("swing_1p98", 1.98), ("swing_2p02", 2.02)] {
        assert_near(name, "swing_v", figures(name).swing_v, hand_v, V_BAND);
    }
    assert!(figures("swing_1p98").swing_v < SWING_MIN_V);
    assert!(figures("swing_2p02").swing_v > SWING_MIN_V);
}

#[test]
fn supply_current_either_side_of_its_limit() {
    for (name, hand_ua) in [("idd_148p5", 148.5), ("idd_151p5", 151.5)] {
        assert_near(name, "idd_ua", figures(name).idd_ua, hand_ua, UA_BAND);
    }
    assert!(figures("idd_148p5").idd_ua < IDD_MAX_UA);
    assert!(figures("idd_151p5").idd_ua > IDD_MAX_UA);
}

#[test]
fn ota_cm_is_the_greater_of_the_two_windows_in_both_orders() {
    // 1.39 V plus the raise over one ramp's edge; the first edge's 0.5 V raise is no ramp window.
    assert_near("ota_cm_ramp1_higher", "ota_cm_max_v", figures("ota_cm_ramp1_higher").ota_cm_max_v, 1.44, V_BAND);
    assert_near("ota_cm_ramp2_higher", "ota_cm_max_v", figures("ota_cm_ramp2_higher").ota_cm_max_v, 1.46, V_BAND);
}

#[test]
fn ota_cm_least_is_the_lower_of_the_two_windows_in_both_orders() {
    // 0.31 V less the drop over one ramp's edge; the first edge's 0.2 V drop is no ramp window.
    assert_near("ota_cm_ramp1_lower", "ota_cm_min_v", figures("ota_cm_ramp1_lower").ota_cm_min_v, 0.27, V_BAND);
    assert_near("ota_cm_ramp2_lower", "ota_cm_min_v", figures("ota_cm_ramp2_lower").ota_cm_min_v, 0.25, V_BAND);
}

#[test]
fn ota_cm_either_side_of_both_limits() {
    let least = |name: &str| figures(name).ota_cm_min_v;
    let greatest = |name: &str| figures(name).ota_cm_max_v;
    assert_near("ota_cm_0p248", "ota_cm_min_v", least("ota_cm_0p248"), 0.248, V_BAND);
    assert_near("ota_cm_0p252", "ota_cm_min_v", least("ota_cm_0p252"), 0.252, V_BAND);
    assert!(least("ota_cm_0p248") < OTA_CM_MIN_V && least("ota_cm_0p252") > OTA_CM_MIN_V);
    assert_near("ota_cm_1p548", "ota_cm_max_v", greatest("ota_cm_1p548"), 1.548, V_BAND);
    assert_near("ota_cm_1p552", "ota_cm_max_v", greatest("ota_cm_1p552"), 1.552, V_BAND);
    assert!(greatest("ota_cm_1p548") < OTA_CM_MAX_V && greatest("ota_cm_1p552") > OTA_CM_MAX_V);
}

#[test]
fn vramp_headroom_and_floor_either_side_of_their_limits() {
    // the top is tap + 2.4 V against the 3.3 V supply; the least is ramp 2's tap, tap - 0.0108 V
    for (name, hand) in [("headroom_0p202", 0.202), ("headroom_0p198", 0.198)] {
        assert_near(name, "vramp_headroom_v", figures(name).vramp_headroom_v, hand, V_BAND);
    }
    assert!(figures("headroom_0p202").vramp_headroom_v > HEADROOM_MIN_V && figures("headroom_0p198").vramp_headroom_v < HEADROOM_MIN_V);
    for (name, hand) in [("floor_0p252", 0.252), ("floor_0p248", 0.248)] {
        assert_near(name, "vramp_min_v", figures(name).vramp_min_v, hand, V_BAND);
    }
    assert!(figures("floor_0p252").vramp_min_v > FLOOR_MIN_V && figures("floor_0p248").vramp_min_v < FLOOR_MIN_V);
}

#[test]
fn headroom_follows_the_supply() {
    let f = measure(&case("triangle"), 2.97).unwrap();
    assert_near("triangle at 2.97 V", "vramp_headroom_v", f.vramp_headroom_v, 2.97 - 2.65, V_BAND);
}

#[test]
fn vramp_extremes_after_the_first_reset_in_both_orders() {
    // Bumps during the first RST (-0.5 V at 0, +3 V at 0.25 us) don't count. VRAMP is 1.45 V at
    // 10 us and 1.4392 V at 110 us before the bumps of +1.5 V and -1.4 V.
    let early = figures("vramp_peak_early");
    assert_near("vramp_peak_early", "vramp_max_v", early.vramp_max_v, 2.95, V_BAND);
    assert_near("vramp_peak_early", "vramp_min_v", early.vramp_min_v, 0.0392, V_BAND);
    let late = figures("vramp_peak_late");
    assert_near("vramp_peak_late", "vramp_max_v", late.vramp_max_v, 2.9392, V_BAND);
    assert_near("vramp_peak_late", "vramp_min_v", late.vramp_min_v, 0.05, V_BAND);
}

#[test]
fn missing_file_fails() {
    assert_fails("no_such_case", None, "can't be read");
}

#[test]
fn missing_column_fails() {
    assert_fails("missing_column", None, "no column `v(xdut.inm)`");
}

#[test]
fn duplicate_column_fails() {
    assert_fails("duplicate_column", Some(2), "column `v(vop)` is named twice");
}

#[test]
fn file_without_names_fails() {
    assert_fails("no_names", Some(2), "is a number, not a vector name");
}

#[test]
fn truncated_row_fails() {
    assert_fails("truncated_row", Some(239), "truncated row: 6 fields, 10 names");
}

#[test]
fn file_cut_inside_its_last_line_fails() {
    let lines = std::fs::read_to_string(case("cut_mid_line").join("ramp.txt")).unwrap().lines().count();
    assert_fails("cut_mid_line", Some(lines), "no line end");
}

#[test]
fn file_with_too_few_edges_fails() {
    let shown = assert_fails("truncated_edges", None, "too few edges");
    assert!(shown.contains("found 3 edge(s)"), "{shown}");
}

#[test]
fn non_numeric_field_fails() {
    assert_fails("nonnumeric", Some(239), "`4.9x-05` in column `time` is not a finite number");
    assert_fails("nan_field", Some(239), "`nan` in column `v(vramp)` is not a finite number");
}

#[test]
fn time_not_increasing_fails() {
    assert_fails("time_not_increasing", Some(240), "does not increase");
}

#[test]
fn zero_full_scale_fails() {
    assert_fails("flat_vramp", None, "FS is zero");
}

#[test]
fn sel_changing_inside_a_ramp_window_fails() {
    assert_fails("sel_in_window", None, "SEL changes in the window");
}

#[test]
fn vd_falling_while_dir_is_high_fails() {
    assert_fails("vd_inverted", None, "Vd must rise while DIR is high");
}

#[test]
fn no_reset_pulse_fails() {
    assert_fails("no_rst", None, "no RST pulse ends");
}

#[test]
fn too_few_samples_in_a_window_fails() {
    assert_fails("coarse_step", None, "samples inside the window of");
}

#[test]
fn digital_threshold_is_half_the_supply() {
    // At 8 V the threshold is 4 V: the 3.3 V inputs never cross it.
    let error = measure(&case("triangle"), 8.0).expect_err("no edges at an 8 V supply");
    assert!(error.to_string().contains("found 0 edge(s)"), "{error}");
}

fn azuslope(args: &[&str], vdd_env: Option<&str>) -> std::process::Output {
    let mut command = Command::new(env!("CARGO_BIN_EXE_azuslope"));
    command.current_dir(env!("CARGO_MANIFEST_DIR")).args(args).env_remove("SIGNOFF_VDD");
    if let Some(value) = vdd_env {
        command.env("SIGNOFF_VDD", value);
    }
    command.output().expect("azuslope runs")
}

#[test]
fn cli_prints_the_figures() {
    let hand = [
        ("slope_mismatch_pct", 0.0),
        ("deviation_pct", 0.0),
        ("offset_pct", 0.5),
        ("swing_v", 2.4),
        ("idd_ua", 50.0),
        ("cm_drift_v", 0.04),
        ("vramp_min_v", 0.2392),
        ("vramp_max_v", 2.65),
        ("vramp_headroom_v", 0.65),
        ("ota_cm_v", 0.31),
        ("ota_cm_v", 1.39),
        ("reset_tau_ns", 30.0),
        // exp(-0.5 us / 0.03 us)
        ("reset_memory_ppm", 0.0580),
    ];
    for (args, env) in [
        (vec!["measure", "ramp", "tests/cases/measure/triangle", "--vdd", "3.3"], None),
        (vec!["measure", "ramp", "tests/cases/measure/triangle"], Some("3.3")),
    ] {
        let output = azuslope(&args, env);
        let stdout = String::from_utf8_lossy(&output.stdout);
        println!("{args:?} SIGNOFF_VDD={env:?}:\n{stdout}");
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        let lines: Vec<&str> = stdout.lines().collect();
        assert_eq!(lines.len(), hand.len(), "{stdout}");
        for (line, (name, value)) in lines.iter().zip(hand) {
            let (found, text) = line.split_once(" = ").unwrap_or_else(|| panic!("not `name = value`: {line}"));
            assert_eq!(found, name, "{stdout}");
            let printed: f64 = text.parse().unwrap_or_else(|_| panic!("not a number: {line}"));
            // the reset's figures are read from a decay sampled every 2.5 ns
            let band = match name {
                "reset_tau_ns" => 0.1,
                "reset_memory_ppm" => 0.003,
                _ => 1e-5,
            };
            assert!((printed - value).abs() <= band, "{line}: hand figure {value}");
        }
    }
}

#[test]
fn cli_without_a_supply_fails() {
    let output = azuslope(&["measure", "ramp", "tests/cases/measure/triangle"], None);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains("neither --vdd nor SIGNOFF_VDD"), "{stderr}");
    let output = azuslope(&["measure", "ramp", "tests/cases/measure/triangle"], Some("3.3V"));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains("SIGNOFF_VDD=\"3.3V\" is not a number"), "{stderr}");
    let output = azuslope(&["measure", "ramp", "tests/cases/measure/triangle", "--vdd", "0"], None);
    assert!(!output.status.success(), "a zero supply must fail");
}

#[test]
fn cli_on_a_missing_file_or_unknown_bench_fails() {
    let output = azuslope(&["measure", "ramp", "tests/cases/measure/no_such_case", "--vdd", "3.3"], None);
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains("no_such_case/ramp.txt"), "{stderr}");
    assert!(output.stdout.is_empty(), "no figure may be printed: {}", String::from_utf8_lossy(&output.stdout));
    let output = azuslope(&["measure", "ota", "tests/cases/measure/triangle", "--vdd", "3.3"], None);
    assert!(!output.status.success(), "an unknown bench must fail");
}

#[test]
fn ngspice_wrdata_file_reads_by_the_names_it_writes() {
    // A tiny ngspice-45 run with the ramp bench's wrdata options: the names line spells the vectors
    // as the deck asks for them (`v(vop)`, `i(vdd)`, the OTA's inputs inside the instance xdut as
    // `v(xdut.inp)`), and the reader finds every column by that name.
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("measure-wrdata");
    std::fs::create_dir_all(&folder).unwrap();
    let deck = "* wrdata names check for azuslope measure ramp\n\
        vdd vdd 0 3.3\nrload vdd 0 33k\n\
        v1 vop 0 2.0\nv2 vom 0 1.0\nv3 vramp 0 0.5\nxdut probe\n.subckt probe\nv4 inp 0 0.6\nv5 inm 0 0.7\n.ends\n\
        v6 dir 0 pulse(0 3.3 1u 1n 1n 1u 2u)\nv7 sel 0 0\nv8 rst 0 3.3\n\
        .control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\ntran 0.1u 4u\n\
        wrdata ramp.txt v(vop) v(vom) v(vramp) i(vdd) v(xdut.inp) v(xdut.inm) v(dir) v(sel) v(rst)\n.endc\n.end\n";
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let _ = std::fs::remove_file(folder.join("ramp.txt"));
    let output = Command::new("ngspice").arg("-b").arg("deck.sp").current_dir(&folder).output().expect("ngspice runs");
    assert!(output.status.success(), "ngspice failed: {}", String::from_utf8_lossy(&output.stderr));
    let data =
        azuslope::measure::wrdata::Wrdata::read(&folder.join("ramp.txt")).unwrap_or_else(|error| panic!("{error}"));
    println!("names: {:?}", data.names());
    for name in azuslope::measure::ramp::COLUMNS {
        data.column(name).unwrap_or_else(|error| panic!("{error}"));
    }
    let supply_a = data.column("i(vdd)").unwrap();
    assert!(
        (supply_a[0] + 100e-6).abs() < 1e-9,
        "i(vdd) = {} A, -100 uA expected (negative while delivering)",
        supply_a[0]
    );
    assert_eq!(data.column("v(vop)").unwrap()[0], 2.0);
}

/// A reset restores each node with tau; carried on, the decay keeps exp(-t_rst / tau) of the excess
/// (t_rst = 0.5 us). 1 ppm lies at tau = 0.5 us / ln(1e6) = 36.191 ns.
#[test]
fn reset_memory_either_side_of_one_ppm() {
    for (name, tau_ns, ppm) in [("reset_0p93ppm", 36.0, (-0.5f64 / 0.036).exp() * 1e6), ("reset_1p08ppm", 36.4, (-0.5f64 / 0.0364).exp() * 1e6)] {
        let f = figures(name);
        assert_near(name, "reset_tau_ns", f.reset_tau_s * 1e9, tau_ns, 0.1);
        assert_near(name, "reset_memory_ppm", f.reset_memory * 1e6, ppm, 0.03 * ppm);
    }
    assert!(figures("reset_0p93ppm").reset_memory < 1e-6 && figures("reset_1p08ppm").reset_memory > 1e-6);
}

#[test]
fn reset_figures_are_the_slower_node_in_both_orders() {
    for name in ["reset_vop_slower", "reset_vom_slower"] {
        let f = figures(name);
        assert_near(name, "reset_tau_ns", f.reset_tau_s * 1e9, 40.0, 0.1);
        assert_near(name, "reset_memory_ppm", f.reset_memory * 1e6, (-0.5f64 / 0.04).exp() * 1e6, 0.03 * (-0.5f64 / 0.04).exp() * 1e6);
    }
}

/// A node still moving at the reset's end has not reached its level: the figure is the bound, 1.
#[test]
fn an_unfinished_reset_keeps_everything() {
    assert_eq!(figures("reset_unfinished").reset_memory, 1.0);
}

#[test]
fn a_reset_too_small_to_read_fails() {
    assert_fails("reset_excess_small", None, "its decay is read from 5 mV");
}

// COMPARATOR BENCHES

#[test]
fn cli_measures_the_comparator_benches() {
    let output = azuslope(&["measure", "cmp_tran", "tests/cases/measure/cmp/tran_early"], Some("3.3"));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(
        stdout,
        "delay_ns = 1.500000e+02\ndelay_spread_ns = 2.500000e+02\ndelay_s0_ns = 1.500000e+02\n\
         delay_s1_ns = -1.000000e+02\nkickback_uv = 3.000000e+01\nidd_ua = 2.990000e+00\n"
    );
    let output = azuslope(&["measure", "cmp_offset", "tests/cases/measure/cmp/offset_minus"], Some("3.3"));
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), "offset_mv = -2.010000e+00\nlag_mv = 3.000000e-01\n");

    // a tran folder has no cmp_offset.txt
    let output = azuslope(&["measure", "cmp_offset", "tests/cases/measure/cmp/tran_early"], Some("3.3"));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains("tran_early/cmp_meta.txt: no `coarse` line"), "{stderr}");
    assert!(output.stdout.is_empty(), "no figure may be printed: {}", String::from_utf8_lossy(&output.stdout));
    let output = azuslope(&["measure", "cmp_tran", "tests/cases/measure/cmp/tran_early"], None);
    assert!(!output.status.success(), "a run without a supply must fail");
    let output = azuslope(&["measure", "cmp", "tests/cases/measure/cmp/tran_early"], Some("3.3"));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success() && stderr.contains("known: ramp, cmp_tran, cmp_offset"), "{stderr}");
}

/// The figures that `measure` reads from files that ngspice-45 writes with the comparator decks'
/// own print and wrdata lines, on a behavioural comparator in place of the cell. OUT follows the
/// ideal ramp 1 mV past the balance (10 ns at 0.1 V/us) and the column at 1.502 V, 2 mV above its
/// level at t_sweep, with no lag; the supply draws 3 uA through 1.1 MOhm.
#[test]
fn ngspice_comparator_files_measure_as_designed() {
    // The brace expression is put in parentheses because a B source takes it in without them, so
    // `x - {a + b}` would read as `x - a + b` (seen with ngspice-45).
    let tran = "* cmp_tran's files from ngspice on a behavioural comparator\n\
        .param sig=0\nVDD vdd 0 3.3\nRLOAD vdd 0 1.1meg\n\
        VRAMPSRC rideal 0 pwl(0 1 4u 1 20.5u 2.65)\nRBUS rideal vramp 1k\nCBUS vramp 0 5p\n\
        BOUT out 0 v = 1.65*(1 + tanh(min(max((v(rideal) - ({1.001 + sig/0.5}))/1e-4, -20), 20)))\n\
        .control\nset num_threads=1\nset numdgt=12\nset wr_singlescale\nset wr_vecnames\n\
        op\nlet vres = v(vdd)/2.2\nprint vres > cmp_meta.txt\nlet ratio = 0.5\nprint ratio >> cmp_meta.txt\n\
        let t_az_start = 0.5e-6\nlet t_az_end = 2.5e-6 + 5e-9\nlet t_ramp = 4e-6\n\
        print t_az_start >> cmp_meta.txt\nprint t_az_end >> cmp_meta.txt\nprint t_ramp >> cmp_meta.txt\n\
        alterparam sig = 0\nreset\ntran 1n 20.5u 0 1n\nlet kick = v(vramp) - v(rideal)\nlet idd = -i(vdd)\n\
        wrdata cmp_tran_0.txt v(out) v(vramp) v(rideal) kick idd\nlet signal_0 = 0\nprint signal_0 >> cmp_meta.txt\n\
        alterparam sig = 0.5\nreset\ntran 1n 20.5u 0 1n\nlet kick = v(vramp) - v(rideal)\nlet idd = -i(vdd)\n\
        wrdata cmp_tran_1.txt v(out) v(vramp) v(rideal) kick idd\nlet signal_1 = 0.5\nprint signal_1 >> cmp_meta.txt\n\
        .endc\n.end\n";
    let offset = "* cmp_offset's files from ngspice on a behavioural comparator\n\
        VCOL col 0 pwl(0 1.5 3u 1.5 8u 1.492 18u 1.512 28u 1.492)\n\
        BOUT out 0 v = 1.65*(1 + tanh(min(max((v(col) - 1.502)/1e-4, -20), 20)))\n\
        .control\nset num_threads=1\nset numdgt=12\nset wr_singlescale\nset wr_vecnames\n\
        op\nlet vres = v(col)\nprint vres > cmp_meta.txt\nlet coarse = 2e-3\nprint coarse >> cmp_meta.txt\n\
        tran 2n 28u 0 5n\nlet t_sweep = 3e-6\nlet t_up = 8e-6\nlet t_down = 18e-6\n\
        print t_sweep >> cmp_meta.txt\nprint t_up >> cmp_meta.txt\nprint t_down >> cmp_meta.txt\n\
        wrdata cmp_offset.txt v(col) v(out)\n.endc\n.end\n";
    let mut printed = Vec::new();
    for (bench, deck) in [("cmp_tran", tran), ("cmp_offset", offset)] {
        let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("measure-{bench}"));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("deck.sp"), deck).unwrap();
        let output = Command::new("ngspice").arg("-b").arg("deck.sp").current_dir(&folder).output().expect("ngspice runs");
        assert!(output.status.success(), "ngspice failed: {}", String::from_utf8_lossy(&output.stderr));
        let output = azuslope(&["measure", bench, folder.to_str().unwrap()], Some("3.3"));
        let stdout = String::from_utf8_lossy(&output.stdout).to_string();
        println!("{bench}:\n{stdout}");
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        printed.extend(stdout.lines().map(|line| {
            let (name, value) = line.split_once(" = ").unwrap_or_else(|| panic!("not `name = value`: {line}"));
            (name.to_string(), value.parse::<f64>().unwrap_or_else(|_| panic!("not a number: {line}")))
        }));
    }
    let names: Vec<&str> = printed.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(names, ["delay_ns", "delay_spread_ns", "delay_s0_ns", "delay_s1_ns", "kickback_uv", "idd_ua", "offset_mv", "lag_mv"]);
    // the crossings are interpolated over 1 ns steps of a 1 ns wide edge (5 ns for the column)
    for ((name, value), (hand, band)) in printed.iter().zip([(10.0, 0.1), (0.0, 0.1), (10.0, 0.1), (10.0, 0.1), (0.0, 0.1), (3.0, 1e-6), (2.0, 0.01), (0.0, 0.01)]) {
        assert!((value - hand).abs() <= band, "{name} = {value}, hand figure {hand} (band {band})");
    }
}
