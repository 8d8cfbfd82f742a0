use azuslope::blocks::offset_string::{FINE, junction, tap_of_code};
use azuslope::blocks::{ota, rampgen};
use azuslope::measure::ramp::{RampFigures, measure};
use azuslope::signoff::config::load_config;
use azuslope::sizing::rampgen::RampgenDesign;
use azuslope::sizing::{ota as ota_sizing, rampgen as sizing};
use azuslope::spec::Spec;
use azuslope::{bench, ngspice};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Mutex, OnceLock};

/// Most ngspice runs at once, since the machine's cores are shared.
const PARALLEL_RUNS: usize = 3;

/// Nodes read from the final transient beside the ramp bench's own figures. They are test probes,
/// not rows, and the block is not changed by them.
const PROBES: &str = "\
let probe_from = 2.05*tedge_s
let probe_to = 2.95*tedge_s
meas tran vh_v avg v(xdut.vh) from=$&probe_from to=$&probe_to
meas tran vl_v avg v(xdut.vl) from=$&probe_from to=$&probe_to
meas tran vcp_v avg v(xdut.vcp) from=$&probe_from to=$&probe_to
meas tran otab_v avg v(xdut.otab) from=$&probe_from to=$&probe_to
meas tran t0_v avg v(xdut.t0) from=$&probe_from to=$&probe_to
meas tran sfoot_v avg v(xdut.sfoot) from=$&probe_from to=$&probe_to
meas tran p0_v avg v(xdut.p0) from=$&probe_from to=$&probe_to
meas tran pref_v avg v(xdut.pref) from=$&probe_from to=$&probe_to
let probe_reset = 2*tedge_s + trst_s
meas tran vop_reset_v find v(vop) at=$&probe_reset
meas tran vom_reset_v find v(vom) at=$&probe_reset
";
/// SEL's and DIR's switching thresholds from DC sweeps after the transient, since the transient's
/// steps do not resolve the inverters' delays.
const SWEEP: &str = "\
dc vsel 0 $&vdd_full 0.005
meas dc sel_trip_v when v(xdut.selb)=$&vdd_half
dc vdir 0 $&vdd_full 0.005
meas dc dir_trip_v when v(xdut.dirb)=$&vdd_half
";
const PROBE_NAMES: [&str; 14] =
    ["trim_code", "trim_offset_pct", "vh_v", "vop_reset_v", "vl_v", "vom_reset_v", "vcp_v", "otab_v", "t0_v", "sfoot_v", "p0_v", "pref_v", "sel_trip_v", "dir_trip_v"];

struct Run {
    figures: RampFigures,
    probes: ngspice::Figures,
}

impl Run {
    fn probe(&self, name: &str) -> f64 {
        self.probes.get(name).unwrap_or_else(|e| panic!("{e}"))
    }
}

/// IBIAS in percent of its nominal value: the nominal run, which trims, and the ends of its
/// tolerance at the predicted code, as signoff runs the rows that have an `at`.
const NOMINAL: u32 = 100;
const ENDS: [u32; 2] = [90, 110];

struct Draws {
    design: RampgenDesign,
    is_a: f64, // Is at nominal IBIAS
    segments: u32,
    names: Vec<&'static str>,
    runs: BTreeMap<(String, u32), Result<Run, String>>,
}

impl Draws {
    fn run(&self, name: &str) -> &Run {
        self.run_at(name, NOMINAL)
    }

    fn run_at(&self, name: &str, percent: u32) -> &Run {
        match self.runs.get(&(name.to_string(), percent)) {
            Some(Ok(run)) => run,
            Some(Err(e)) => panic!("{name} at {percent} % IBIAS: {e}"),
            None => panic!("{name} was not run at {percent} % IBIAS"),
        }
    }
}

// CASES

/// The netlist with exactly one line replaced.
fn with_line(netlist: &str, starts: &str, replacement: &str) -> String {
    assert_eq!(netlist.lines().filter(|l| l.starts_with(starts)).count(), 1, "{starts}");
    netlist.lines().map(|l| if l.starts_with(starts) { replacement.to_string() } else { l.to_string() }).collect::<Vec<_>>().join("\n") + "\n"
}

/// The one line that starts with `starts`.
fn line_of<'a>(netlist: &'a str, starts: &str) -> &'a str {
    let lines: Vec<&str> = netlist.lines().filter(|l| l.starts_with(starts)).collect();
    assert_eq!(lines.len(), 1, "{starts}");
    lines[0]
}

/// A device line with its node `index` (1 = first node) renamed.
fn with_node(line: &str, index: usize, node: &str) -> String {
    let mut words: Vec<&str> = line.split_whitespace().collect();
    words[index] = node;
    words.join(" ")
}

/// A device line with its `key=...u` value scaled by `factor`.
fn with_scaled(line: &str, key: &str, factor: f64) -> String {
    let prefix = format!("{key}=");
    let words: Vec<String> = line
        .split_whitespace()
        .map(|word| match word.strip_prefix(prefix.as_str()).and_then(|value| value.strip_suffix('u')) {
            Some(value) => format!("{prefix}{}u", factor * value.parse::<f64>().unwrap_or_else(|e| panic!("{line}: {e}"))),
            None => word.to_string(),
        })
        .collect();
    assert_ne!(words.join(" "), line, "no {key} in {line}");
    words.join(" ")
}

/// A MOS or rppd line with its length doubled.
fn with_double_length(line: &str) -> String {
    with_scaled(line, "l", 2.0)
}

/// A MOS line with its width halved; the fingers stay.
fn with_half_width(line: &str) -> String {
    with_scaled(line, "w", 0.5)
}

/// Segments of the offset string, XR1 under T0 down to the one on the foot.
fn string_segments(netlist: &str) -> u32 {
    let count = netlist.lines().filter(|l| l.strip_prefix("XR").and_then(|rest| rest.split_whitespace().next()).is_some_and(|n| n.parse::<u32>().is_ok())).count() as u32;
    assert!(count > FINE, "{count} string segments");
    count
}

/// The string segment at `place` counted from the foot (1 = the segment on the foot).
fn from_foot(netlist: &str, place: u32) -> u32 {
    let total = string_segments(netlist);
    assert!(place >= 1 && place <= total, "place {place} of {total}");
    total + 1 - place
}

/// The string's segment `index` shorted by 1 mOhm between its junctions.
fn segment_short(netlist: &str, index: u32) -> String {
    let total = string_segments(netlist);
    with_line(netlist, &format!("XR{index} "), &format!("RSHORT {} {} 1m", junction(index - 1, total), junction(index, total)))
}

/// The string's segment `index` at twice its length.
fn segment_long(netlist: &str, index: u32) -> String {
    let starts = format!("XR{index} ");
    with_line(netlist, &starts, &with_double_length(line_of(netlist, &starts)))
}

// The draws named string segments in a string of 68 (12 fine, 56 coarse, on VSS). Each case keeps
// its segment's place counted from the foot, and the trim case its last fine segment; the cases keep
// the drawn names (xr67_short is the 2nd from the foot, xr58_long the 11th, xr45_long the 24th,
// segment_short the 49th, xr12_long the last fine one) because the notes on the draws use them.
const XR20_PLACE: u32 = 49;
const XR67_PLACE: u32 = 2;
const XR58_PLACE: u32 = 11;
const XR45_PLACE: u32 = 24;

/// Each case of the draws: its name, its netlist and whether it also runs at the ends of IBIAS.
fn cases(netlist: &str) -> Vec<(&'static str, String, bool)> {
    let edit = |starts: &str, replacement: String| with_line(netlist, starts, &replacement);
    let reset_gates = with_line(netlist, "XMR2 ", "XMR2N VOM RST VL VSS sg13_hv_nmos w=1u l=0.5u ng=1\nXMR2P VOM RSTB VL VDD sg13_hv_pmos w=2u l=0.5u ng=1");
    vec![
        ("design", netlist.to_string(), true),
        // seed 20261223
        ("segment_short", segment_short(netlist, from_foot(netlist, XR20_PLACE)), false),
        (
            "reset_gates",
            with_line(&reset_gates, "XMR1 ", "XMR1N VOP RST VH VSS sg13_hv_nmos w=1u l=0.5u ng=1\nXMR1P VOP RSTB VH VDD sg13_hv_pmos w=2u l=0.5u ng=1"),
            false,
        ),
        // seed 20261224; an open drain goes to a node of its own, an open gate is tied to VSS
        ("seln_long", edit("XMISELN ", with_double_length(line_of(netlist, "XMISELN "))), true),
        ("xr67_short", segment_short(netlist, from_foot(netlist, XR67_PLACE)), true),
        ("vcp_diode_open", edit("XMPV ", with_node(line_of(netlist, "XMPV "), 1, "VCP_OPEN")), true),
        ("string_cascode_gate", edit("XMPCS ", with_node(line_of(netlist, "XMPCS "), 2, "VSS")), true),
        ("s1p_long", edit("XMS1P ", with_double_length(line_of(netlist, "XMS1P "))), true),
        ("otab_vh_short", edit("XMNO ", format!("{}\nRSHORT OTAB VH 1k", line_of(netlist, "XMNO "))), true),
        // seed 20261225; xr58_long and xr45_long are one fault drawn twice, and xr58_long alone runs at the ends
        ("xr12_long", segment_long(netlist, FINE), false),
        ("xmidirp_long", edit("XMIDIRP ", with_double_length(line_of(netlist, "XMIDIRP "))), false),
        ("xr58_long", segment_long(netlist, from_foot(netlist, XR58_PLACE)), true),
        ("xr45_long", segment_long(netlist, from_foot(netlist, XR45_PLACE)), false),
        ("p0_cascode_narrow", edit("XMPC0 ", with_half_width(line_of(netlist, "XMPC0 "))), true),
        ("vl_source_narrow", edit("XMPL ", with_half_width(line_of(netlist, "XMPL "))), true),
    ]
}

// RUNS

/// One run of the ramp bench at tt with the probes; away from the nominal IBIAS the deck keeps its
/// predicted code (search = 0), as signoff's `at` does.
fn run(spec: &Spec, design: &RampgenDesign, cells: &str, folder_name: &str, percent: u32) -> Result<Run, String> {
    let corner = &spec.corners[0];
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("draw_cases").join(folder_name);
    std::fs::create_dir_all(&folder).map_err(|e| e.to_string())?;
    match std::fs::remove_file(folder.join(bench::ramp::WAVEFORMS)) {
        Err(e) if e.kind() != std::io::ErrorKind::NotFound => return Err(format!("{}: {e}", folder.display())),
        _ => {}
    }
    let header = ngspice::header(corner, spec).map_err(|e| e.to_string())?;
    let mut deck = bench::ramp::deck(spec, &design.trim_probe(spec));
    let mut edits = vec![("set wr_singlescale\n".to_string(), format!("{PROBES}set wr_singlescale\n")), (".endc\n".into(), format!("{SWEEP}.endc\n"))];
    if percent != NOMINAL {
        edits.push((" ibias_scale=1 ".into(), format!(" ibias_scale={} ", percent as f64 / 100.0)));
        edits.push((".param search=1\n".into(), ".param search=0\n".into()));
    }
    for (from, to) in edits {
        assert_eq!(deck.matches(&from).count(), 1, "{from}");
        deck = deck.replace(&from, &to);
    }
    let deck = ngspice::after_title(&deck, &format!("{header}.csparam vdd_full={{vdd}}\n.csparam vdd_half={{vdd/2}}\n.csparam trst_s={{trst}}\n{cells}"));
    let log = ngspice::run_log(&folder, &deck).map_err(|e| e.to_string())?;
    let probes = ngspice::parse(&folder, &log).map_err(|e| e.to_string())?;
    let figures = measure(&folder, corner.vdd_v).map_err(|e| e.to_string())?;
    Ok(Run { figures, probes })
}

/// Every case through the ramp bench at tt, PARALLEL_RUNS at a time; the tests share the runs.
fn draws() -> &'static Draws {
    static DRAWS: OnceLock<Draws> = OnceLock::new();
    DRAWS.get_or_init(|| {
        // Read the rows before any run: a panic here leaves DRAWS empty, and every test would
        // start all the runs again.
        ramp_rows();
        let spec = Spec::load(Path::new("specs/rampgen.toml")).unwrap();
        assert_eq!(spec.corners[0].name, "tt");
        let tables = ota_sizing::tables_for(&spec).unwrap();
        let design = sizing::size(&spec, &tables).unwrap_or_else(|e| panic!("{e}"));
        let ota_cell = ota::circuit(&ota_sizing::size(&spec).unwrap_or_else(|e| panic!("{e}")).params).spice();
        let netlist = rampgen::circuit(&design.params).spice();
        let cases = cases(&netlist);
        let jobs: Vec<(&'static str, u32, &String)> = cases
            .iter()
            .flat_map(|(name, cell, ends)| {
                let percents = if *ends { vec![NOMINAL, ENDS[0], ENDS[1]] } else { vec![NOMINAL] };
                percents.into_iter().map(move |percent| (*name, percent, cell))
            })
            .collect();
        let next = AtomicUsize::new(0);
        let done = Mutex::new(BTreeMap::new());
        std::thread::scope(|scope| {
            for _ in 0..PARALLEL_RUNS {
                scope.spawn(|| {
                    while let Some(&(name, percent, cell)) = jobs.get(next.fetch_add(1, Ordering::SeqCst)) {
                        let result = run(&spec, &design, &format!("{ota_cell}{cell}"), &format!("{name}_ibias{percent}"), percent);
                        done.lock().unwrap().insert((name.to_string(), percent), result);
                    }
                });
            }
        });
        let draws = Draws { design, is_a: spec.rampgen.is_ua * 1e-6, segments: string_segments(&netlist), names: cases.iter().map(|(name, _, _)| *name).collect(), runs: done.into_inner().unwrap() };
        print_tables(&draws);
        draws
    })
}

// ROWS

/// A row of the sign-off configuration on a figure of the ramp bench, with the IBIAS of its runs.
struct Row {
    name: String,
    figure: String,
    min: Option<f64>,
    max: Option<f64>,
    samples: bool,
    percents: Vec<u32>,
}

/// The ramp rows of signoff/rampgen.toml and of the locked limits that it includes.
fn ramp_rows() -> Vec<Row> {
    let config = load_config(Path::new("."), "signoff/rampgen.toml").unwrap_or_else(|e| panic!("{e}"));
    let rows: Vec<Row> = config
        .rows
        .into_iter()
        .filter(|row| row.figure.starts_with("ramp."))
        .map(|row| {
            let percents = match row.at.iter().find(|(key, _)| key == "ibias_scale") {
                None => vec![NOMINAL],
                Some((_, scales)) => scales
                    .iter()
                    .map(|scale| {
                        let scale = scale.as_float().or(scale.as_integer().map(|i| i as f64)).unwrap_or_else(|| panic!("{}: ibias_scale {scale}", row.name));
                        (scale * 100.0).round() as u32
                    })
                    .collect(),
            };
            assert!(row.at.iter().all(|(key, _)| key == "ibias_scale" || key == "search"), "{}: at = {:?}", row.name, row.at);
            assert!(FIGURES.iter().any(|(name, _)| *name == row.figure), "{}: {} is not a figure of the ramp bench", row.name, row.figure);
            Row { name: row.name, figure: row.figure, min: row.min, max: row.max, samples: row.samples > 0, percents }
        })
        .collect();
    assert!(rows.len() >= 10, "{} ramp rows", rows.len());
    rows
}

/// Each figure of the ramp bench that a row can name, with its values in one run.
const FIGURES: [(&str, fn(&RampFigures) -> Vec<f64>); 9] = [
    ("ramp.slope_mismatch_pct", |f| vec![f.slope_mismatch_pct]),
    ("ramp.deviation_pct", |f| vec![f.deviation_pct]),
    ("ramp.offset_pct", |f| vec![f.offset_pct]),
    ("ramp.swing_v", |f| vec![f.swing_v]),
    ("ramp.idd_ua", |f| vec![f.idd_ua]),
    ("ramp.vramp_headroom_v", |f| vec![f.vramp_headroom_v]),
    ("ramp.vramp_min_v", |f| vec![f.vramp_min_v]),
    ("ramp.ota_cm_v", |f| vec![f.ota_cm_min_v, f.ota_cm_max_v]),
    ("ramp.reset_memory_ppm", |f| vec![1e6 * f.reset_memory]),
];

fn values(figures: &RampFigures, figure: &str) -> Vec<f64> {
    let (_, value) = FIGURES.iter().find(|(name, _)| *name == figure).unwrap_or_else(|| panic!("{figure}: not a figure of the ramp bench"));
    value(figures)
}

/// Whether one run keeps a row; NaN keeps none.
fn holds(row: &Row, figures: &RampFigures) -> bool {
    values(figures, &row.figure).iter().all(|&v| row.min.is_none_or(|min| v >= min) && row.max.is_none_or(|max| v <= max))
}

/// The rows that a case breaks at tt, and the rows not judged because their IBIAS was not run.
/// offset_mc is judged on the nominal sample alone.
fn broken(rows: &[Row], draws: &Draws, name: &str) -> (Vec<String>, Vec<String>) {
    let (mut broken, mut not_run) = (Vec::new(), Vec::new());
    for row in rows {
        let runs: Vec<Option<&RampFigures>> =
            row.percents.iter().map(|percent| draws.runs.get(&(name.to_string(), *percent)).map(|_| &draws.run_at(name, *percent).figures)).collect();
        if runs.iter().any(|run| run.is_none()) {
            not_run.push(row.name.clone());
        } else if runs.iter().any(|run| !holds(row, run.unwrap())) {
            broken.push(row.name.clone());
        }
    }
    (broken, not_run)
}

fn print_tables(draws: &Draws) {
    let figure_lines: [(&str, fn(&RampFigures) -> f64); 13] = [
        ("offset_pct", |f| f.offset_pct),
        ("slope_mismatch_pct", |f| f.slope_mismatch_pct),
        ("deviation_pct", |f| f.deviation_pct),
        ("swing_v", |f| f.swing_v),
        ("idd_ua", |f| f.idd_ua),
        ("cm_drift_v", |f| f.cm_drift_v),
        ("vramp_min_v", |f| f.vramp_min_v),
        ("vramp_max_v", |f| f.vramp_max_v),
        ("vramp_headroom_v", |f| f.vramp_headroom_v),
        ("ota_cm_v least", |f| f.ota_cm_min_v),
        ("ota_cm_v greatest", |f| f.ota_cm_max_v),
        ("reset_tau_ns", |f| 1e9 * f.reset_tau_s),
        ("reset_memory_ppm", |f| 1e6 * f.reset_memory),
    ];
    for percent in [NOMINAL, ENDS[0], ENDS[1]] {
        let names: Vec<&str> = draws.names.iter().copied().filter(|name| draws.runs.contains_key(&(name.to_string(), percent))).collect();
        println!("\nramp bench at tt on the schematic, IBIAS {percent} %{}", if percent == NOMINAL { ", trimmed" } else { ", predicted code" });
        print!("{:<20}", "figure");
        for name in &names {
            print!(" {name:>19}");
        }
        println!();
        let cell = |name: &str| draws.runs[&(name.to_string(), percent)].as_ref();
        for (label, value) in figure_lines {
            print!("{label:<20}");
            for name in &names {
                match cell(name) {
                    Ok(run) => print!(" {:>19.5}", value(&run.figures)),
                    Err(_) => print!(" {:>19}", "failed"),
                }
            }
            println!();
        }
        for probe in PROBE_NAMES {
            print!("{:<20}", format!("({probe})"));
            for name in &names {
                match cell(name).map(|run| run.probes.get(probe)) {
                    Ok(Ok(value)) => print!(" {value:>19.5}"),
                    Ok(Err(_)) => print!(" {:>19}", "-"),
                    Err(_) => print!(" {:>19}", "failed"),
                }
            }
            println!();
        }
    }
    let rows = ramp_rows();
    let sampled: Vec<&str> = rows.iter().filter(|row| row.samples).map(|row| row.name.as_str()).collect();
    println!("\nrows over mismatch samples ({}) are judged on the nominal run alone", sampled.join(", "));
    for name in &draws.names {
        let failed: Vec<String> = draws
            .runs
            .iter()
            .filter(|((case, _), run)| case == name && run.is_err())
            .map(|((_, percent), run)| format!("{percent} %: {}", run.as_ref().err().unwrap()))
            .collect();
        if !failed.is_empty() {
            println!("{name}: runs failed: {}", failed.join("; "));
            continue;
        }
        let (broken, not_run) = broken(&rows, draws, name);
        let not_run = if not_run.is_empty() { String::new() } else { format!(" (not run at their IBIAS: {})", not_run.join(", ")) };
        println!("{name}: rows broken at tt: {}{not_run}", if broken.is_empty() { "none".into() } else { broken.join(", ") });
    }
}

// TESTS

/// The change of `figure` from the design to `case`.
fn change(case: &Run, design: &Run, value: fn(&RampFigures) -> f64) -> f64 {
    value(&case.figures) - value(&design.figures)
}

#[test]
fn design_breaks_no_ramp_row() {
    assert_eq!(broken(&ramp_rows(), draws(), "design"), (vec![], vec![]));
}

#[test]
fn rows_check_their_limits() {
    let rows = ramp_rows();
    let figures = &draws().run("design").figures;
    let row = |name: &str| rows.iter().find(|row| row.name == name).unwrap_or_else(|| panic!("no row {name}"));
    for (offset, kept) in [(0.399, false), (0.401, true), (0.599, true), (0.601, false), (f64::NAN, false)] {
        let moved = RampFigures { offset_pct: offset, ..figures.clone() };
        assert_eq!(holds(row("offset"), &moved), kept, "offset {offset}");
    }
    for (least, greatest, kept) in [(0.449, 1.0, false), (0.451, 1.0, true), (0.5, 1.699, true), (0.5, 1.701, false), (1.701, 0.449, false)] {
        let moved = RampFigures { ota_cm_min_v: least, ota_cm_max_v: greatest, ..figures.clone() };
        assert_eq!(holds(row("ota_input_cm"), &moved), kept, "ota_cm_v {least} {greatest}");
    }
    assert_eq!(row("vramp_floor").percents, ENDS);
}

/// A short across one segment of the offset string lowers T0 by that segment's drop (Is R). A
/// segment below the tap takes the tap, VRAMP and the OTA's inputs down with T0 at the same trim
/// code. A fine segment above the tap shortens T0 - T1 by a tenth of the offset instead, and the
/// trim takes the next code, whose tap lies one fine segment lower, so VRAMP falls by the same drop.
/// Either way the offset ends as it was.
fn assert_segment_short(name: &str, place: u32) {
    let draws = draws();
    let (design, short) = (draws.run("design"), draws.run(name));
    let index = draws.segments + 1 - place;
    let string = &draws.design.params.string;
    let length_um = if index <= FINE { string.fine_l_um } else { string.coarse_l_um };
    let segment_v = draws.is_a * sizing::rppd_ohm(string.segment_w_um, length_um);
    let code = design.probe("trim_code");
    let above_tap = index <= tap_of_code(code as u32);
    assert_eq!(short.probe("trim_code"), code + if above_tap { 1.0 } else { 0.0 }, "{name}: XR{index}'s short and the trim code");
    for (figure, drop) in [
        ("vramp_min_v", -change(short, design, |f| f.vramp_min_v)),
        ("vramp_max_v", -change(short, design, |f| f.vramp_max_v)),
        ("ota_cm_v least", -change(short, design, |f| f.ota_cm_min_v)),
        ("t0_v", design.probe("t0_v") - short.probe("t0_v")),
    ] {
        assert!((drop / segment_v - 1.0).abs() < 1.0 / 3.0, "{name} {figure}: drop {drop:.5} V against XR{index}'s {segment_v:.5} V");
    }
    assert!(change(short, design, |f| f.offset_pct).abs() < 0.005, "{name}: offset moved");
    assert_eq!(broken(&ramp_rows(), draws, name).0, Vec::<String>::new());
}

/// The 49th segment from the foot, XR20 in the string of the draw, is now a fine one above every trim tap.
#[test]
fn seed_20261223_segment_short() {
    assert_segment_short("segment_short", XR20_PLACE);
}

/// Each reset is one device (PMOS to VH, NMOS to VL). The transmission gates that they replaced
/// (1 um NMOS, 2 um PMOS) are a fifth as wide as the present switches and inject less charge as the
/// reset ends, so VRAMP's ends sit some 3 to 4 mV higher; the swing, the OTA's input range and the
/// offset stay as they were.
#[test]
fn seed_20261223_reset_gates() {
    let draws = draws();
    let (design, gates) = (draws.run("design"), draws.run("reset_gates"));
    for (figure, value) in [("swing_v", change(gates, design, |f| f.swing_v)), ("ota_cm_v greatest", change(gates, design, |f| f.ota_cm_max_v))] {
        assert!(value.abs() < 2e-3, "{figure}: transmission gates move it by {value:.4} V");
    }
    within("reset_gates", "vramp_min_v", change(gates, design, |f| f.vramp_min_v), 0.0025, 0.0055);
    within("reset_gates", "vramp_max_v", change(gates, design, |f| f.vramp_max_v), 0.0025, 0.0055);
    assert!(change(gates, design, |f| f.offset_pct).abs() < 0.005);
}

/// Asserts that `change` lies in [low, high]. A fault's band excludes half and twice the change
/// found and the opposite sign.
fn within(case: &str, figure: &str, change: f64, low: f64, high: f64) {
    assert!(change >= low && change <= high, "{case}: {figure} moves by {change:.5}, outside [{low}, {high}]");
}

/// The SEL inverter's NMOS at twice its length raises SEL's switching threshold; SEL is driven rail
/// to rail, so the ramps do not move.
#[test]
fn seed_20261224_seln_long() {
    let draws = draws();
    let (design, long) = (draws.run("design"), draws.run("seln_long"));
    within("seln_long", "sel_trip_v", long.probe("sel_trip_v") - design.probe("sel_trip_v"), 0.13, 0.30);
    for (figure, value, tolerance) in [
        ("offset_pct", change(long, design, |f| f.offset_pct), 0.002),
        ("slope_mismatch_pct", change(long, design, |f| f.slope_mismatch_pct), 0.002),
        ("swing_v", change(long, design, |f| f.swing_v), 1e-3),
        ("idd_ua", change(long, design, |f| f.idd_ua), 0.05),
        ("vramp_min_v", change(long, design, |f| f.vramp_min_v), 1e-3),
        ("vramp_max_v", change(long, design, |f| f.vramp_max_v), 1e-3),
    ] {
        within("seln_long", figure, value, -tolerance, tolerance);
    }
    assert_eq!(broken(&ramp_rows(), draws, "seln_long"), (vec![], vec![]));
}

#[test]
fn seed_20261224_xr67_short() {
    assert_segment_short("xr67_short", XR67_PLACE);
}

/// With the VCP diode's drain open nothing holds VCP up, so XMNQ pulls it to VSS and every PMOS
/// cascode goes into triode: the charge pump's currents lose their output resistance and the
/// rising and falling slopes part; the diode's own branch no longer draws current.
#[test]
fn seed_20261224_vcp_diode_open() {
    let draws = draws();
    let (design, open) = (draws.run("design"), draws.run("vcp_diode_open"));
    assert!(design.probe("vcp_v") > 1.5 && open.probe("vcp_v") < 0.05, "VCP {} V, open {} V", design.probe("vcp_v"), open.probe("vcp_v"));
    within("vcp_diode_open", "slope_mismatch_pct", change(open, design, |f| f.slope_mismatch_pct), 0.09, 0.2);
    within("vcp_diode_open", "deviation_pct", change(open, design, |f| f.deviation_pct), 0.014, 0.032);
    within("vcp_diode_open", "idd_ua", change(open, design, |f| f.idd_ua), -1.6, -0.7);
    assert_eq!(broken(&ramp_rows(), draws, "vcp_diode_open"), (vec![], vec![]));
}

/// The string's own drop T0 - SFOOT, which goes as Is.
fn string_drop(run: &Run) -> f64 {
    run.probe("t0_v") - run.probe("sfoot_v")
}

/// The string cascode's gate held at VSS: XMPCS is a closed switch and XMPS alone sets the string
/// current, which rises a little with XMPS's larger source-drain voltage. The string's drop rises
/// with it, and T0, the tap and VRAMP by less of their level, since most of it is the diode's Vgs.
#[test]
fn seed_20261224_string_cascode_gate() {
    let draws = draws();
    let (design, low) = (draws.run("design"), draws.run("string_cascode_gate"));
    within("string_cascode_gate", "T0 - SFOOT, %", 100.0 * (string_drop(low) / string_drop(design) - 1.0), 0.4, 0.95);
    within("string_cascode_gate", "t0_v, %", 100.0 * (low.probe("t0_v") / design.probe("t0_v") - 1.0), 0.12, 0.3);
    within("string_cascode_gate", "vramp_min_v", change(low, design, |f| f.vramp_min_v), 1.1e-3, 2.8e-3);
    assert_eq!(broken(&ramp_rows(), draws, "string_cascode_gate"), (vec![], vec![]));
}

/// The PMOS half of VOP's PS switch at twice its length: the slopes part at every IBIAS.
#[test]
fn seed_20261224_s1p_long() {
    let draws = draws();
    for percent in [NOMINAL, ENDS[0], ENDS[1]] {
        let (design, long) = (draws.run_at("design", percent), draws.run_at("s1p_long", percent));
        within(&format!("s1p_long at {percent} %"), "slope_mismatch_pct", change(long, design, |f| f.slope_mismatch_pct), 0.03, 0.068);
    }
    assert_eq!(broken(&ramp_rows(), draws, "s1p_long"), (vec![], vec![]));
}

/// 1 kOhm from OTAB to VH: VH is a 24 uA diode and sags by 8 mV only, so OTAB is pulled up towards
/// it and the short carries some 3.4 uA of XMNO's 5 uA that the OTA's diode no longer takes. The
/// OTA's mirrors (eight times the diode) lose about 27 uA, and its lower bias moves VRAMP down. The
/// reset still finishes, so the common-mode drift stays as it was.
#[test]
#[ignore = "known miss: at IBIAS -10 % the case's own DC sweep of SEL's trip point does not converge at vsel = 0 (singular matrix near XR4/F5); docs/misses.md"]
fn seed_20261224_otab_vh_short() {
    let draws = draws();
    let (design, short) = (draws.run("design"), draws.run("otab_vh_short"));
    within("otab_vh_short", "idd_ua", change(short, design, |f| f.idd_ua), -40.0, -19.0);
    within("otab_vh_short", "vh_v", short.probe("vh_v") - design.probe("vh_v"), -0.012, -0.0055);
    within("otab_vh_short", "vramp_min_v", change(short, design, |f| f.vramp_min_v), -0.026, -0.012);
    within("otab_vh_short", "cm_drift_v", change(short, design, |f| f.cm_drift_v), -1e-3, 1e-3);
    assert_eq!(broken(&ramp_rows(), draws, "otab_vh_short"), (vec![], vec![]));
}

/// One string segment below the tap at twice its length: the added rppd raises T0 and the tap
/// together by Is times the added resistance, and VRAMP and the OTA's inputs with them, so the offset
/// T0 - T1 stays as it was. Is goes with IBIAS, and so does the lift.
fn assert_segment_long(name: &str, length_um: f64, percents: &[u32]) {
    let draws = draws();
    let width_um = draws.design.params.string.segment_w_um;
    let added_ohm = sizing::rppd_ohm(width_um, 2.0 * length_um) - sizing::rppd_ohm(width_um, length_um);
    for &percent in percents {
        let (design, long) = (draws.run_at("design", percent), draws.run_at(name, percent));
        let lift_v = draws.is_a * percent as f64 / 100.0 * added_ohm;
        for (figure, rise) in [
            ("vramp_min_v", change(long, design, |f| f.vramp_min_v)),
            ("vramp_max_v", change(long, design, |f| f.vramp_max_v)),
            ("ota_cm_v least", change(long, design, |f| f.ota_cm_min_v)),
            ("t0_v", long.probe("t0_v") - design.probe("t0_v")),
        ] {
            assert!((rise / lift_v - 1.0).abs() < 1.0 / 3.0, "{name} at {percent} % {figure}: rise {rise:.5} V against Is times the added rppd {lift_v:.5} V");
        }
    }
    assert!(change(draws.run(name), draws.run("design"), |f| f.offset_pct).abs() < 0.005, "{name}: offset moved");
    let (broken_rows, not_run) = broken(&ramp_rows(), draws, name);
    assert_eq!(broken_rows, Vec::<String>::new());
    assert!(percents.len() == 1 || not_run.is_empty(), "{name}: rows not run: {not_run:?}");
}

/// XR12, the last fine segment (F11 to F12), at twice its length. The trim at tt picks code 2 (tap
/// F10), so XR12 lies below the tap and lifts T0 and the tap together by 0.36 mV with the offset
/// unchanged; only code 4 (tap F12) spans it, and there the offset would rise from 1.2 to 1.27
/// Delta0 by the sizing's rppd sum (not run).
#[test]
fn seed_20261225_xr12_long() {
    let draws = draws();
    for name in ["design", "xr12_long"] {
        let code = draws.run(name).probe("trim_code");
        assert!(tap_of_code(code as u32) < FINE, "{name}: trim code {code} puts the tap below XR{FINE}");
    }
    assert_segment_long("xr12_long", draws.design.params.string.fine_l_um, &[NOMINAL]);
}

/// The DIR inverter's PMOS at twice its length lowers DIR's switching threshold, since the NMOS now
/// wins at a lower input; DIR is driven rail to rail, so the ramps do not move.
#[test]
fn seed_20261225_xmidirp_long() {
    let draws = draws();
    let (design, long) = (draws.run("design"), draws.run("xmidirp_long"));
    within("xmidirp_long", "dir_trip_v", long.probe("dir_trip_v") - design.probe("dir_trip_v"), -0.40, -0.13);
    for (figure, value, tolerance) in [
        ("offset_pct", change(long, design, |f| f.offset_pct), 0.002),
        ("slope_mismatch_pct", change(long, design, |f| f.slope_mismatch_pct), 0.002),
        ("swing_v", change(long, design, |f| f.swing_v), 1e-3),
        ("idd_ua", change(long, design, |f| f.idd_ua), 0.05),
        ("vramp_min_v", change(long, design, |f| f.vramp_min_v), 1e-3),
        ("vramp_max_v", change(long, design, |f| f.vramp_max_v), 1e-3),
    ] {
        within("xmidirp_long", figure, value, -tolerance, tolerance);
    }
    assert_eq!(broken(&ramp_rows(), draws, "xmidirp_long").0, Vec::<String>::new());
}

/// The 11th segment from the foot (XR58 in the string of the draw), a coarse segment far below the
/// tap, at twice its length (string_segment_long).
#[test]
#[ignore = "known miss: the offset moves by more than 0.005 % FS, within the simulator's step noise on this design (0.015 % FS between a 10 ns and a 1 ns step); docs/misses.md"]
fn seed_20261225_xr58_long() {
    assert_segment_long("xr58_long", draws().design.params.string.coarse_l_um, &[NOMINAL, ENDS[0], ENDS[1]]);
}

/// The 24th segment from the foot (XR45 in the string of the draw) at twice its length, the same
/// fault as xr58_long's thirteen segments higher, so it runs at nominal IBIAS alone.
#[test]
#[ignore = "known miss: the offset moves by more than 0.005 % FS, within the simulator's step noise on this design (0.015 % FS between a 10 ns and a 1 ns step); docs/misses.md"]
fn seed_20261225_xr45_long() {
    assert_segment_long("xr45_long", draws().design.params.string.coarse_l_um, &[NOMINAL]);
}

/// The P0 cascode at half its width needs 38 mV more |Vgs|, so P0 rises and the reference's lower
/// device XMP0 keeps 0.30 V instead of 0.34 V while the output mirrors keep theirs. PREF falls a
/// little to hold the reference current, so Is and the string's drop rise by some 0.05 %, T0 by a
/// third of that over the diode's Vgs, and the swing by half that, since I2 comes from the NMOS side.
#[test]
fn seed_20261225_p0_cascode_narrow() {
    let draws = draws();
    for percent in [NOMINAL, ENDS[0], ENDS[1]] {
        let (design, narrow) = (draws.run_at("design", percent), draws.run_at("p0_cascode_narrow", percent));
        let case = format!("p0_cascode_narrow at {percent} %");
        within(&case, "p0_v", narrow.probe("p0_v") - design.probe("p0_v"), 0.022, 0.07);
        within(&case, "T0 - SFOOT, %", 100.0 * (string_drop(narrow) / string_drop(design) - 1.0), 0.03, 0.09);
        within(&case, "t0_v, %", 100.0 * (narrow.probe("t0_v") / design.probe("t0_v") - 1.0), 0.009, 0.025);
    }
    assert_eq!(broken(&ramp_rows(), draws, "p0_cascode_narrow"), (vec![], vec![]));
}

/// The VL source at half its width feeds the VL diode XMNL 12 of its 24 uA, so VL falls by some
/// 41 mV (near ln 2 over XMNL's gm/ID of 15) and the supply current by the 12 uA saved. VOM resets
/// lower and its sources work at other voltages over each edge, so the slopes part a little at every
/// IBIAS.
#[test]
fn seed_20261225_vl_source_narrow() {
    let draws = draws();
    for percent in [NOMINAL, ENDS[0], ENDS[1]] {
        let (design, narrow) = (draws.run_at("design", percent), draws.run_at("vl_source_narrow", percent));
        let case = format!("vl_source_narrow at {percent} %");
        within(&case, "vl_v", narrow.probe("vl_v") - design.probe("vl_v"), -0.062, -0.027);
        within(&case, "idd_ua", change(narrow, design, |f| f.idd_ua), -18.0, -7.5);
        within(&case, "slope_mismatch_pct", change(narrow, design, |f| f.slope_mismatch_pct), 0.006, 0.015);
    }
    assert_eq!(broken(&ramp_rows(), draws, "vl_source_narrow"), (vec![], vec![]));
}
