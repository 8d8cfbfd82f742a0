//! `azuslope report SPEC`: the OTA's sizing report, docs/ota.md. Sizes and area from the sizing,
//! predicted against simulated (schematic, ngspice) per corner, and the extracted figures of the
//! last `signoff run`, refused unless that run judged the netlist that is committed now.

use crate::bench::ota::{simulate, SimulatedFigures};
use crate::sizing::ota::{self, CornerPrediction, OtaDesign};
use crate::spec::Spec;
use sha2::{Digest, Sha256};
use std::collections::BTreeMap;
use std::error::Error;
use std::fmt::Write as _;
use std::path::Path;

/// One signoff figure of the extracted netlist: (row, corner) -> value.
pub type Extracted = BTreeMap<(String, String), f64>;

/// What the report quotes from a signoff run: its version, verdict, per-corner values and the
/// outcome of the OTA's planted fault.
#[derive(Clone, Debug, PartialEq)]
pub struct SignoffRun {
    pub version: String,
    pub verdict: String,
    pub values: Extracted,
    pub fault: String,
}

/// The OTA's planted fault (review R5) and the row that must catch it.
pub const OTA_FAULT: &str = "ota_output_short";
pub const OTA_FAULT_ROW: &str = "spec:ota_gain";

/// The text of a caught fault's item in report.json (checks.faults.items); a fault that is missing,
/// not caught, or caught by another row fails.
pub fn fault_text(json: &serde_json::Value, name: &str, row: &str) -> Result<String, String> {
    let items = json.pointer("/checks/faults/items").and_then(|v| v.as_array()).ok_or("no checks.faults.items")?;
    let item = items.iter().find(|i| i.get("name").and_then(|n| n.as_str()) == Some(name)).ok_or_else(|| format!("no fault named {name}"))?;
    let status = item.get("status").and_then(|v| v.as_str()).ok_or_else(|| format!("fault {name} has no status"))?;
    let text = item.get("text").and_then(|v| v.as_str()).ok_or_else(|| format!("fault {name} has no text"))?;
    if status != "pass" || !text.starts_with(&format!("caught by {row}: ")) {
        return Err(format!("fault {name} is not caught by {row}: status {status}, '{text}'"));
    }
    Ok(text.to_string())
}

fn sha256_hex(path: &Path) -> Result<String, Box<dyn Error>> {
    let bytes = std::fs::read(path).map_err(|e| format!("{}: {e}", path.display()))?;
    Ok(Sha256::digest(&bytes).iter().map(|b| format!("{b:02x}")).collect())
}

/// Reads report.json and spec/values.csv of a signoff run folder; fails unless the run's input
/// `netlist` (a path relative to the project's root) has the hash of the file now at `root/netlist`.
pub fn read_signoff(run: &Path, root: &Path, netlist: &str) -> Result<SignoffRun, Box<dyn Error>> {
    let report_path = run.join("report.json");
    let text = std::fs::read_to_string(&report_path).map_err(|e| format!("{}: {e} (run `signoff run signoff/rampgen.toml` first)", report_path.display()))?;
    let json: serde_json::Value = serde_json::from_str(&text).map_err(|e| format!("{}: {e}", report_path.display()))?;
    let field = |key: &str| json.get(key).and_then(|v| v.as_str()).map(str::to_string).ok_or_else(|| format!("{}: no '{key}'", report_path.display()));
    let (version, verdict) = (field("version")?, field("verdict")?);
    let judged = json.get("inputs").and_then(|i| i.get(netlist)).and_then(|v| v.as_str()).ok_or_else(|| format!("{}: the run names no input {netlist}", report_path.display()))?;
    let now = sha256_hex(&root.join(netlist))?;
    if judged != now {
        return Err(format!("{}: the run judged another {netlist} (sha256 {judged}, now {now}); run signoff again", report_path.display()).into());
    }
    let csv_path = run.join("spec/values.csv");
    let csv = std::fs::read_to_string(&csv_path).map_err(|e| format!("{}: {e}", csv_path.display()))?;
    let mut lines = csv.lines();
    if lines.next() != Some("row,where,value,unit,netlist") {
        return Err(format!("{}: line 1 is not the header row,where,value,unit,netlist", csv_path.display()).into());
    }
    let fault = fault_text(&json, OTA_FAULT, OTA_FAULT_ROW).map_err(|e| format!("{}: {e}", report_path.display()))?;
    let mut values = Extracted::new();
    for (i, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 5 {
            return Err(format!("{}: line {}: {} fields, not 5", csv_path.display(), i + 2, fields.len()).into());
        }
        let value: f64 = fields[2].parse().map_err(|_| format!("{}: line {}: '{}' is not a number", csv_path.display(), i + 2, fields[2]))?;
        if fields[4] == "layout" {
            values.insert((fields[0].to_string(), fields[1].to_string()), value);
        }
    }
    Ok(SignoffRun { version, verdict, values, fault })
}

/// The report's text.
pub fn ota_markdown(spec: &Spec, design: &OtaDesign, simulated: &[SimulatedFigures], run: &SignoffRun, command: &str) -> Result<String, Box<dyn Error>> {
    let mut r = String::new();
    let p = &design.params;
    let um = crate::circuit::um;
    writeln!(r, "# OTA: sizing report\n")?;
    writeln!(r, "Generated by `{command}` from {}; do not edit. Predicted figures come from the design", spec.path.display())?;
    writeln!(r, "equations on the gm/ID tables in data/ (`azuslope characterise`); simulated figures from ngspice runs")?;
    writeln!(r, "of the same schematic netlist (ota_ac, ota_icmr, ota_swing, ota_slew; one run folder per corner)")?;
    writeln!(r, "made by that command; extracted figures from `signoff run signoff/rampgen.toml` (signoff {}, verdict {})", run.version, run.verdict)?;
    writeln!(r, "on the layout of the netlist committed in cells/ota.spice.\n")?;
    writeln!(r, "## Sizes\n\n| device | w (um) | fingers x width (um) | l (um) |\n|---|---|---|---|")?;
    for (name, m) in [("MB bias diode", &p.bias), ("MT tail", &p.tail), ("M1, M2 input pair", &p.input), ("M3, M4 load", &p.load), ("M6 output sink", &p.sink), ("M7 output driver", &p.driver)] {
        writeln!(r, "| {name} | {} | {} x {} | {} |", um(m.w_um), m.ng, um(m.finger_w_um()), um(m.l_um))?;
    }
    writeln!(r, "| CC Miller cap_cmim | plate {} x {} | | |\n", um(p.cc_w_um), um(p.cc_l_um))?;
    writeln!(r, "Bias current {:.2} uA; tail {:.2} uA, second stage {:.2} uA (finger ratios of the PMOS mirror).\n", p.ibias_a * 1e6, p.tail_a() * 1e6, p.stage2_a() * 1e6)?;
    let s = &design.search;
    writeln!(r, "## Area\n\nThe minimiser draws every floorplan (output sink fingers, Miller plate aspect) of the {} designs", s.designs)?;
    writeln!(r, "that meet every constraint at every predicted corner, {} drawings in all.\n", s.drawn)?;
    writeln!(r, "| | drawn area (um2) | outline (um) |\n|---|---|---|")?;
    writeln!(r, "| first cut: least gate + plate area, square plate | {:.1} | {:.2} x {:.2} |", s.first_cut.drawn_um2, s.first_cut.width_um, s.first_cut.height_um)?;
    writeln!(r, "| minimum (this design) | {:.1} | {:.2} x {:.2} |", s.best.drawn_um2, s.best.width_um, s.best.height_um)?;
    if let Some(c) = &s.runner_up {
        writeln!(r, "| runner-up (another design) | {:.1} | {:.2} x {:.2} |", c.drawn_um2, c.width_um, c.height_um)?;
    }
    let (name, corner, margin) = ota::binding(&design.corners, spec);
    writeln!(r, "\nBinding constraint: {name} at {corner}, margin {margin}.")?;
    writeln!(r, "\n## Predicted and simulated, per corner (schematic)\n")?;
    writeln!(r, "Each cell: predicted / simulated. gain with the output sink at 0.45 um: the planted fault of review R5.")?;
    writeln!(r, "Bands of the tests in tests/predicted.rs: gain 6 dB, UGF x1.5, PM 15 deg, ICMR and swing ends 0.15 V, slew x1.5;")?;
    writeln!(r, "misses are listed in docs/misses.md.\n")?;
    writeln!(r, "| corner | gain (dB) | UGF (MHz) | PM (deg) | ICMR min (V) | ICMR max (V) | out min (V) | out max (V) | slew (V/us) | gain, sink 0.45 um (dB) |")?;
    writeln!(r, "|---|---|---|---|---|---|---|---|---|---|")?;
    for ((c, sim), sink_min) in design.corners.iter().zip(simulated).zip(design.sink_min_gains(spec)) {
        if c.corner != sim.corner {
            return Err(format!("corner order differs: {} against {}", c.corner, sim.corner).into());
        }
        writeln!(r, "{}", row(c, sink_min?, sim))?;
    }
    writeln!(r, "\n## Extracted (signoff)\n")?;
    writeln!(r, "| corner | ota_gain (dB, at least 66) | margin (dB) | ota_gain_ibias_lo (dB) | ota_gain_ibias_hi (dB) | finite_gain_term (ppm FS) |\n|---|---|---|---|---|---|")?;
    for c in &spec.corners {
        let get = |row: &str| run.values.get(&(row.to_string(), c.name.clone())).copied().ok_or_else(|| format!("the signoff run has no {row} at {}", c.name));
        let gain = get("ota_gain")?;
        writeln!(r, "| {} | {:.2} | {:.2} | {:.2} | {:.2} | {:.2} |", c.name, gain, gain - spec.ota.gain_db_min, get("ota_gain_ibias_lo")?, get("ota_gain_ibias_hi")?, get("finite_gain_term")?)?;
    }
    writeln!(r, "\n## Planted fault (signoff)\n")?;
    writeln!(r, "The fault {OTA_FAULT} (tests/faults/{OTA_FAULT}.patch) puts the output sink at 0.45 um in both views, and the same")?;
    writeln!(r, "signoff run rebuilds and judges it on the extracted netlist: {}.", run.fault)?;
    Ok(r)
}

fn row(c: &CornerPrediction, sink_min_gain_db: f64, s: &SimulatedFigures) -> String {
    format!(
        "| {} | {:.1} / {:.1} | {:.2} / {:.2} | {:.1} / {:.1} | {:.2} / {:.2} | {:.2} / {:.2} | {:.2} / {:.2} | {:.2} / {:.2} | {:.2} / {:.2} | {:.1} / {:.1} |",
        c.corner, c.gain_db, s.gain_db, c.ugf_hz / 1e6, s.ugf_hz / 1e6, c.pm_deg, s.pm_deg, c.icmr_min_v, s.icmr_min_v, c.icmr_max_v, s.icmr_max_v,
        c.out_min_v, s.out_min_v, c.out_max_v, s.out_max_v, c.slew_v_per_us, s.slew_v_per_us, sink_min_gain_db, s.sink_min_gain_db
    )
}

/// Sizes, simulates every corner in parallel (one ngspice thread each, its own folder under
/// `work`), reads the signoff run and writes `out`.
pub fn write_ota(spec_path: &Path, out: &Path, signoff_run: &Path, work: &Path) -> Result<(), Box<dyn Error>> {
    let spec = Spec::load(spec_path)?;
    let design = ota::size(&spec)?;
    let run = read_signoff(signoff_run, Path::new("."), "cells/ota.spice")?;
    let built = crate::build::ota_netlist(spec_path, &design.params);
    let committed = std::fs::read_to_string("cells/ota.spice").map_err(|e| format!("cells/ota.spice: {e}"))?;
    if built != committed {
        return Err("cells/ota.spice differs from the netlist this sizing writes; run `make views` and signoff first".into());
    }
    let simulated: Vec<Result<SimulatedFigures, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = spec
            .corners
            .iter()
            .map(|corner| {
                let (params, spec, folder) = (&design.params, &spec, work.join(&corner.name));
                scope.spawn(move || simulate(params, spec, corner, &folder).map_err(|e| e.to_string()))
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("a simulation thread panicked".into()))).collect()
    });
    let simulated: Vec<SimulatedFigures> = simulated.into_iter().collect::<Result<_, _>>()?;
    let command = format!("azuslope report {}", spec_path.display());
    let text = ota_markdown(&spec, &design, &simulated, &run, &command)?;
    std::fs::write(out, text).map_err(|e| format!("{}: {e}", out.display()))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn run_folder(name: &str, report: &str, csv: &str) -> std::path::PathBuf {
        let dir = std::env::temp_dir().join(format!("azuslope-report-{}", std::process::id())).join(name);
        std::fs::create_dir_all(dir.join("spec")).unwrap();
        std::fs::write(dir.join("report.json"), report).unwrap();
        std::fs::write(dir.join("spec/values.csv"), csv).unwrap();
        std::fs::write(dir.join("net.spice"), "x\n").unwrap();
        dir
    }

    const CAUGHT: &str = r#"{"name": "ota_output_short", "status": "pass", "text": "caught by spec:ota_gain: 59.76 dB (at least 66) at ff_bcs_hi"}"#;

    fn report_json(hash: &str, fault_item: &str) -> String {
        format!(r#"{{"version": "1.6c", "verdict": "OPEN", "inputs": {{"net.spice": "{hash}"}}, "checks": {{"faults": {{"items": [{fault_item}]}}}}}}"#)
    }

    #[test]
    fn a_fault_missing_uncaught_or_caught_elsewhere_fails() {
        let json = |item: &str| -> serde_json::Value { serde_json::from_str(&report_json("x", item)).unwrap() };
        assert!(fault_text(&json(CAUGHT), OTA_FAULT, OTA_FAULT_ROW).is_ok());
        let other = CAUGHT.replace("ota_output_short", "cmim_open");
        assert!(fault_text(&json(&other), OTA_FAULT, OTA_FAULT_ROW).unwrap_err().contains("no fault named"));
        let missed = CAUGHT.replace(r#""pass""#, r#""fail""#);
        assert!(fault_text(&json(&missed), OTA_FAULT, OTA_FAULT_ROW).unwrap_err().contains("not caught"));
        let elsewhere = CAUGHT.replace("spec:ota_gain", "spec:offset");
        assert!(fault_text(&json(&elsewhere), OTA_FAULT, OTA_FAULT_ROW).unwrap_err().contains("not caught"));
        let no_text = r#"{"name": "ota_output_short", "status": "pass"}"#;
        assert!(fault_text(&json(no_text), OTA_FAULT, OTA_FAULT_ROW).unwrap_err().contains("no text"));
        let no_section: serde_json::Value = serde_json::from_str(r#"{"checks": {}}"#).unwrap();
        assert!(fault_text(&no_section, OTA_FAULT, OTA_FAULT_ROW).unwrap_err().contains("no checks.faults.items"));
    }

    const X_SHA: &str = "f4c2a7a33c0f3f0b4d6fdc9fa25e4b2fd0f2b7b2d1e0f0cc3bb7f6e2b1f2a3b4";

    #[test]
    fn signoff_run_of_the_committed_netlist_is_read() {
        let dir = run_folder("ok", "{}", "row,where,value,unit,netlist\nota_gain,tt,72.5,dB,layout\nota_gain,tt,75.0,dB,schematic\n");
        let hash = sha256_hex(&dir.join("net.spice")).unwrap();
        std::fs::write(dir.join("report.json"), report_json(&hash, CAUGHT)).unwrap();
        let run = read_signoff(&dir, &dir, "net.spice").unwrap();
        assert_eq!(run.verdict, "OPEN");
        assert!(run.fault.starts_with("caught by spec:ota_gain: 59.76"), "{}", run.fault);
        // only the layout's value is quoted
        assert_eq!(run.values.get(&("ota_gain".into(), "tt".into())), Some(&72.5));
    }

    #[test]
    fn another_netlist_missing_files_and_garbled_values_fail() {
        let csv = "row,where,value,unit,netlist\nota_gain,tt,72.5,dB,layout\n";
        let stale = run_folder("stale", &report_json(X_SHA, CAUGHT), csv);
        assert!(read_signoff(&stale, &stale, "net.spice").unwrap_err().to_string().contains("another net.spice"));
        let unnamed = run_folder("unnamed", r#"{"version": "1.6c", "verdict": "OPEN", "inputs": {}}"#, csv);
        assert!(read_signoff(&unnamed, &unnamed, "net.spice").unwrap_err().to_string().contains("names no input"));
        let garbled_json = run_folder("garbled_json", "{\"version\": ", csv);
        assert!(read_signoff(&garbled_json, &garbled_json, "net.spice").is_err());
        let dir = run_folder("garbled_csv", "{}", "row,where,value,unit,netlist\nota_gain,tt,seventy,dB,layout\n");
        let hash = sha256_hex(&dir.join("net.spice")).unwrap();
        std::fs::write(dir.join("report.json"), report_json(&hash, CAUGHT)).unwrap();
        assert!(read_signoff(&dir, &dir, "net.spice").unwrap_err().to_string().contains("not a number"));
        std::fs::write(dir.join("report.json"), report_json(&hash, &CAUGHT.replace(r#""pass""#, r#""fail""#))).unwrap();
        assert!(read_signoff(&dir, &dir, "net.spice").unwrap_err().to_string().contains("not caught"));
        std::fs::write(dir.join("report.json"), report_json(&hash, CAUGHT)).unwrap();
        std::fs::write(dir.join("spec/values.csv"), "row,where,value\n").unwrap();
        assert!(read_signoff(&dir, &dir, "net.spice").unwrap_err().to_string().contains("header"));
        std::fs::remove_file(dir.join("spec/values.csv")).unwrap();
        assert!(read_signoff(&dir, &dir, "net.spice").is_err());
        assert!(read_signoff(&dir.join("nothing"), &dir, "net.spice").unwrap_err().to_string().contains("signoff run"));
    }
}
