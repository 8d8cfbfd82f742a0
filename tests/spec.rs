use azuslope::spec::{Corner, OtaSpec, RampgenSpec, Spec, SpecError};
use std::path::{Path, PathBuf};
use std::process::Command;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spec").join(name)
}

/// Load a bad file and check that the error and its Display name the file, the key and the value.
fn assert_fails(path: &Path, key: &str, value: &str, reason_part: &str) -> SpecError {
    let error = match Spec::load(path) {
        Ok(spec) => panic!("{} loaded but must fail: {spec:?}", path.display()),
        Err(error) => error,
    };
    assert_eq!(error.file, path, "{error}");
    assert_eq!(error.key, key, "{error}");
    assert_eq!(error.value, value, "{error}");
    assert!(error.reason.contains(reason_part), "reason lacks `{reason_part}`: {error}");
    let shown = error.to_string();
    for part in [path.display().to_string().as_str(), key, value] {
        assert!(shown.contains(part), "Display lacks `{part}`: {shown}");
    }
    error
}

fn corner(name: &str, process: &str, cap: &str, vdd_v: f64, temp_c: f64) -> Corner {
    Corner { name: name.into(), process: process.into(), cap: cap.into(), res: "typ".into(), vdd_v, temp_c }
}

#[test]
fn good_file_loads_to_exactly_its_values() {
    let path = case("good.toml");
    let spec = Spec::load(&path).unwrap_or_else(|error| panic!("{error}"));
    let expected = Spec {
        path: path.clone(),
        kit: "ihp-sg13g2".into(),
        vdd_v: 3.3,
        cload_pf: 5.5,
        tedge_us: 20.5,
        ibias_tolerance_pct: 12.5,
        corners: vec![
            corner("tt", "tt", "typ", 3.31, 27.0),
            corner("ss_wcs_lo", "ss", "wcs", 2.97, -40.0),
            corner("ff_bcs_hi", "ff", "bcs", 3.63, 125.0),
            corner("sf_wcs_hi", "sf", "wcs", 3.62, 85.0),
            corner("fs_bcs_lo", "fs", "bcs", 2.98, 0.0),
        ],
        ota: OtaSpec {
            gain_db_min: 66.0,
            gain_margin_db: 6.5,
            pm_deg_min: 35.0,
            ibias_ua: 5.0,
            input_cm_min_v: 0.25,
            input_cm_max_v: 1.55,
            cin_pf: 1.0,
            cf_pf: 1.25,
            output_min_v: 0.3,
            output_headroom_v: 0.15,
            output_gain_db_min: 45.5,
            range_margin_v: 0.04,
            slew_v_per_us_min: 4.5,
            window_min_v: 0.75,
            window_headroom_v: 0.55,
            offset_trend_lsb_max: 0.025,
            sink_short_gain_db_max: 63.5,
            pm_stage_deg_min: 44.0,
        },
        rampgen: RampgenSpec {
            ibias_ua: 5.5,
            c_int_pf: 5.25,
            icp_ua: 0.45,
            is_ua: 2.25,
            vtap_v: 0.27,
            offset_pct: 0.55,
            t_rst_us: 0.6,
            swing_v_min: 2.1,
            mirror_l_um: 3.5,
            mirror_gm_id: 9.5,
            reset_ua: 15.5,
            reset_gm_id: 14.5,
            reset_memory_max: 2e-6,
            rppd_w_um: 0.55,
            string_diode_l_um: 1.5,
            string_diode_gm_id: 9.5,
        },
    };
    assert_eq!(spec, expected);
}

#[test]
fn unknown_key_is_named_with_its_table() {
    assert_fails(&case("unknown_key.toml"), "ota.ibias_ma", "5.0", "unknown key in ota");
    assert_fails(&case("unknown_corner_key.toml"), "corner[1].temp", "-40.0", "unknown key in corner[1]");
}

#[test]
fn missing_key() {
    assert_fails(&case("missing_key.toml"), "corner[2].vdd_v", "(missing)", "missing key in corner[2]");
    assert_fails(&case("no_corner.toml"), "corner", "(missing)", "missing key in the top level");
}

#[test]
fn negative_value() {
    assert_fails(&case("negative_value.toml"), "ota.ibias_ua", "-5.0", "must be positive");
    assert_fails(&case("corner_negative_vdd.toml"), "corner[4].vdd_v", "-2.98", "must be positive");
}

#[test]
fn zero_value() {
    assert_fails(&case("zero_value.toml"), "cload_pf", "0.0", "must be positive");
}

#[test]
fn wrong_type() {
    assert_fails(&case("wrong_type.toml"), "vdd_v", "\"3.3\"", "expected a finite number, found string");
}

#[test]
fn garbled_toml_names_line_and_text() {
    assert_fails(&case("garbled.toml"), "line 44, column 5", "[ota", "not valid TOML");
}

#[test]
fn kit_not_on_this_machine() {
    assert_fails(&case("nokit.toml"), "kit", "\"nokit\"", "not on this machine");
}

#[test]
fn bad_process_and_cap() {
    assert_fails(&case("bad_process.toml"), "corner[1].process", "\"typ\"", "one of tt ss ff sf fs");
    assert_fails(&case("bad_cap.toml"), "corner[3].cap", "\"ss\"", "one of typ wcs bcs");
}

#[test]
fn duplicate_corner() {
    assert_fails(&case("duplicate_corner.toml"), "corner[3].name", "\"tt\"", "same name as corner[0]");
}

#[test]
fn inverted_cm_range() {
    assert_fails(&case("inverted_cm.toml"), "ota.input_cm_min_v", "1.6", "below ota.input_cm_max_v = 1.55");
}

#[test]
fn empty_corner_list() {
    assert_fails(&case("empty_corners.toml"), "corner", "[]", "no corners");
}

#[test]
fn unreadable_file() {
    assert_fails(&case("no_such_file.toml"), "(file)", "(not read)", "can't read");
}

/// A folder under target that stands for PDK_ROOT, holding a folder for each of `kits`.
fn pdk_root_with(label: &str, kits: &[&str]) -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("spec_pdk_root").join(label);
    for kit in kits {
        std::fs::create_dir_all(root.join(kit)).unwrap();
    }
    root
}

/// good.toml with one text replaced (exactly one place), written under target.
fn variant(label: &str, from: &str, to: &str) -> PathBuf {
    let good = std::fs::read_to_string(case("good.toml")).unwrap();
    assert_eq!(good.matches(from).count(), 1, "`{from}` must occur once in good.toml");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("spec_variants");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(format!("{label}.toml"));
    std::fs::write(&path, good.replacen(from, to, 1)).unwrap();
    path
}

#[test]
fn kit_checks_against_pdk_root() {
    let root = pdk_root_with("supported", &["ihp-sg13g2"]);
    let good = case("good.toml");
    Spec::load_with_pdk_root(&good, Some(&root)).unwrap_or_else(|error| panic!("{error}"));

    let unset = Spec::load_with_pdk_root(&good, None).unwrap_err();
    assert_eq!((unset.key.as_str(), unset.value.as_str()), ("kit", "\"ihp-sg13g2\""));
    assert!(unset.reason.contains("PDK_ROOT is not set"), "{unset}");

    let absent = Spec::load_with_pdk_root(&case("nokit.toml"), Some(&root)).unwrap_err();
    assert_eq!((absent.key.as_str(), absent.value.as_str()), ("kit", "\"nokit\""));
    assert!(absent.reason.contains("not on this machine"), "{absent}");

    // a kit folder that is there but not supported
    let both = pdk_root_with("unsupported", &["ihp-sg13g2", "nokit"]);
    let unsupported = Spec::load_with_pdk_root(&case("nokit.toml"), Some(&both)).unwrap_err();
    assert_eq!((unsupported.key.as_str(), unsupported.value.as_str()), ("kit", "\"nokit\""));
    assert!(unsupported.reason.contains("supports only ihp-sg13g2"), "{unsupported}");

    let path_like = variant("kit_path", "kit = \"ihp-sg13g2\"", "kit = \"../ihp-sg13g2\"");
    let error = Spec::load_with_pdk_root(&path_like, Some(&root)).unwrap_err();
    assert_eq!(error.key, "kit", "{error}");
}

/// Each limit with a value just inside (loads) and just past it (fails on that key).
#[test]
fn values_at_each_limit() {
    let cases: &[(&str, &str, &str, Option<&str>)] = &[
        ("pm_90", "pm_deg_min = 35.0", "pm_deg_min = 90.0", Some("ota.pm_deg_min")),
        ("pm_89_99", "pm_deg_min = 35.0", "pm_deg_min = 89.99", None),
        ("pm_0", "pm_deg_min = 35.0", "pm_deg_min = 0.0", None),
        ("pm_neg", "pm_deg_min = 35.0", "pm_deg_min = -0.01", Some("ota.pm_deg_min")),
        ("margin_0", "gain_margin_db = 6.5", "gain_margin_db = 0.0", None),
        ("margin_neg", "gain_margin_db = 6.5", "gain_margin_db = -0.01", Some("ota.gain_margin_db")),
        ("cm_equal", "input_cm_min_v = 0.25", "input_cm_min_v = 1.55", Some("ota.input_cm_min_v")),
        ("cm_just_below", "input_cm_min_v = 0.25", "input_cm_min_v = 1.54", None),
        ("gain_0", "gain_db_min = 66.0", "gain_db_min = 0.0", Some("ota.gain_db_min")),
        ("tedge_tiny", "tedge_us = 20.5", "tedge_us = 1e-9", Some("rampgen.t_rst_us")),
        ("tedge_neg_tiny", "tedge_us = 20.5", "tedge_us = -1e-9", Some("tedge_us")),
        ("vdd_0", "vdd_v = 3.3\n", "vdd_v = 0.0\n", Some("vdd_v")),
        ("ibias_0", "ibias_ua = 5.0", "ibias_ua = 0.0", Some("ota.ibias_ua")),
        ("ibias_tol_0", "ibias_tolerance_pct = 12.5", "ibias_tolerance_pct = 0.0", None),
        ("ibias_tol_neg", "ibias_tolerance_pct = 12.5", "ibias_tolerance_pct = -0.01", Some("ibias_tolerance_pct")),
        ("ibias_tol_99", "ibias_tolerance_pct = 12.5", "ibias_tolerance_pct = 99.99", None),
        ("ibias_tol_100", "ibias_tolerance_pct = 12.5", "ibias_tolerance_pct = 100.0", Some("ibias_tolerance_pct")),
        ("cin_0", "cin_pf = 1.0", "cin_pf = 0.0", Some("ota.cin_pf")),
        ("cf_neg", "cf_pf = 1.25", "cf_pf = -1.25", Some("ota.cf_pf")),
        ("out_min_0", "output_min_v = 0.3", "output_min_v = 0.0", None),
        ("out_min_neg", "output_min_v = 0.3", "output_min_v = -0.01", Some("ota.output_min_v")),
        ("headroom_0", "output_headroom_v = 0.15", "output_headroom_v = 0.0", Some("ota.output_headroom_v")),
        ("out_gain_0", "output_gain_db_min = 45.5", "output_gain_db_min = 0.0", Some("ota.output_gain_db_min")),
        ("range_margin_0", "range_margin_v = 0.04", "range_margin_v = 0.0", None),
        ("range_margin_neg", "range_margin_v = 0.04", "range_margin_v = -0.01", Some("ota.range_margin_v")),
        ("icp_0", "icp_ua = 0.45", "icp_ua = 0.0", Some("rampgen.icp_ua")),
        ("rst_long", "t_rst_us = 0.6", "t_rst_us = 1.03", Some("rampgen.t_rst_us")),
        ("rst_short", "t_rst_us = 0.6", "t_rst_us = 1.02", None),
        ("swing_0", "swing_v_min = 2.1", "swing_v_min = 0.0", Some("rampgen.swing_v_min")),
        ("slew_0", "slew_v_per_us_min = 4.5", "slew_v_per_us_min = 0.0", Some("ota.slew_v_per_us_min")),
        ("corner_vdd_0", "vdd_v = 3.31", "vdd_v = 0.0", Some("corner[0].vdd_v")),
        ("vdd_nan", "vdd_v = 3.3\n", "vdd_v = nan\n", Some("vdd_v")),
        ("temp_inf", "temp_c = 27.0", "temp_c = inf", Some("corner[0].temp_c")),
        ("temp_integer", "temp_c = 27.0", "temp_c = 27", None),
        // a duplicate is named at its later place, whichever corner comes first
        ("dup_first_named_like_last", "name = \"tt\"", "name = \"fs_bcs_lo\"", Some("corner[4].name")),
        ("ota_array", "[ota]", "[[ota]]", Some("ota")),
        ("unknown_top", "tedge_us = 20.5", "tedge_us = 20.5\nvdd = 3.3", Some("vdd")),
        ("kit_number", "kit = \"ihp-sg13g2\"", "kit = 3", Some("kit")),
    ];
    let mut wrong = Vec::new();
    for &(label, from, to, expected_key) in cases {
        let path = variant(label, from, to);
        match (Spec::load(&path), expected_key) {
            (Ok(_), None) => {}
            (Err(error), Some(key)) if error.key == key => {}
            (Ok(_), Some(key)) => wrong.push(format!("{label}: loaded, expected an error on {key}")),
            (Err(error), _) => wrong.push(format!("{label}: expected {expected_key:?}, got {error}")),
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
    let spec = Spec::load(&variant("temp_integer_value", "temp_c = 27.0", "temp_c = 27")).unwrap();
    assert_eq!(spec.corners[0].temp_c, 27.0);
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs())
}

/// The sizing input repeats the corners and loads of the specification's locked table and the
/// project's own corners of signoff/rampgen.toml.
#[test]
fn rampgen_spec_matches_the_locked_limits() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let spec = Spec::load(&root.join("specs/rampgen.toml")).unwrap_or_else(|error| panic!("{error}"));
    let limits_path = root.join("signoff/rampgen.limits.toml");
    let limits: toml::Table = std::fs::read_to_string(&limits_path)
        .unwrap_or_else(|e| panic!("{}: {e}", limits_path.display()))
        .parse()
        .unwrap_or_else(|e| panic!("{}: {e}", limits_path.display()));
    let config_path = root.join("signoff/rampgen.toml");
    let config: toml::Table = std::fs::read_to_string(&config_path).unwrap().parse().unwrap_or_else(|e| panic!("{}: {e}", config_path.display()));
    let mut limit_corners = limits["corner"].as_array().expect("limits: corner must be an array of tables").clone();
    assert!(!limit_corners.is_empty(), "limits: no corners");
    limit_corners.extend(config.get("corner").and_then(|c| c.as_array()).cloned().unwrap_or_default());

    let mut wrong = Vec::new();
    for limit in &limit_corners {
        let text = |key: &str| limit.get(key).and_then(|v| v.as_str()).map(String::from);
        let number =
            |value: Option<&toml::Value>| value.and_then(|v| v.as_float().or(v.as_integer().map(|i| i as f64)));
        let name = text("name").expect("limits: a corner without a name");
        let Some(ours) = spec.corners.iter().find(|c| c.name == name) else {
            wrong.push(format!("corner {name}: in the limits, not in specs/rampgen.toml"));
            continue;
        };
        let process = text("process");
        let cap = text("cap").unwrap_or_else(|| "typ".into());
        let res = text("res").unwrap_or_else(|| "typ".into());
        if res != ours.res {
            wrong.push(format!("corner {name}: res {res} in the limits, {} here", ours.res));
        }
        let vdd = number(limit.get("vdd"));
        let temp = number(limit.get("temp"));
        let params = limit.get("params");
        let cload = number(params.and_then(|p| p.get("cload")));
        let tedge = number(params.and_then(|p| p.get("tedge")));
        if process.as_deref() != Some(ours.process.as_str()) {
            wrong.push(format!("corner {name}: process {process:?} in the limits, {} here", ours.process));
        }
        if cap != ours.cap {
            wrong.push(format!("corner {name}: cap {cap} in the limits, {} here", ours.cap));
        }
        if !vdd.is_some_and(|v| close(v, ours.vdd_v)) {
            wrong.push(format!("corner {name}: vdd {vdd:?} in the limits, {} here", ours.vdd_v));
        }
        if !temp.is_some_and(|t| close(t, ours.temp_c)) {
            wrong.push(format!("corner {name}: temp {temp:?} in the limits, {} here", ours.temp_c));
        }
        if !cload.is_some_and(|c| close(c, spec.cload_pf * 1e-12)) {
            wrong.push(format!("corner {name}: cload {cload:?} F in the limits, cload_pf = {} here", spec.cload_pf));
        }
        if !tedge.is_some_and(|t| close(t, spec.tedge_us * 1e-6)) {
            wrong.push(format!("corner {name}: tedge {tedge:?} s in the limits, tedge_us = {} here", spec.tedge_us));
        }
    }
    for ours in &spec.corners {
        if !limit_corners.iter().any(|l| l.get("name").and_then(|v| v.as_str()) == Some(ours.name.as_str())) {
            wrong.push(format!("corner {}: in specs/rampgen.toml, not in the limits", ours.name));
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}

/// `azuslope build` on a bad specification exits non-zero and names file, key and value on stderr.
#[test]
fn cli_build_reports_bad_kit() {
    let spec = case("nokit.toml");
    let out = Path::new(env!("CARGO_TARGET_TMPDIR")).join("spec_cli_out");
    let run = Command::new(env!("CARGO_BIN_EXE_azuslope"))
        .arg("build")
        .arg(&spec)
        .arg("--out")
        .arg(&out)
        .output()
        .expect("azuslope runs");
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success(), "exit {:?}, stderr: {stderr}", run.status);
    for part in [spec.display().to_string().as_str(), "kit", "\"nokit\""] {
        assert!(stderr.contains(part), "stderr lacks `{part}`: {stderr}");
    }
}

/// The project's own rows in signoff/rampgen.toml carry the limits of specs/rampgen.toml and of the
/// locked rows they repeat, and run at the ends of IBIAS's tolerance.
#[test]
fn project_rows_carry_the_specification_limits() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let spec = Spec::load(&root.join("specs/rampgen.toml")).unwrap_or_else(|error| panic!("{error}"));
    let read = |name: &str| -> toml::Table {
        let path = root.join("signoff").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display())).parse().unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    };
    let (project, locked) = (read("rampgen.toml"), read("rampgen.limits.toml"));
    let row = |table: &toml::Table, name: &str| -> toml::Table {
        let rows = table["spec"].as_array().expect("spec must be an array of tables");
        rows.iter().filter_map(|r| r.as_table()).find(|r| r.get("name").and_then(|n| n.as_str()) == Some(name)).unwrap_or_else(|| panic!("no row {name}")).clone()
    };
    let number = |r: &toml::Table, key: &str| r.get(key).and_then(|v| v.as_float().or(v.as_integer().map(|i| i as f64)));
    let scales = |r: &toml::Table| -> Vec<f64> {
        r.get("at").and_then(|a| a.get("ibias_scale")).and_then(|s| s.as_array()).map(|s| s.iter().filter_map(|v| v.as_float()).collect()).unwrap_or_default()
    };
    let (low, high) = (1.0 - spec.ibias_tolerance_pct / 100.0, 1.0 + spec.ibias_tolerance_pct / 100.0);
    let o = &spec.ota;
    let expected: [(&str, Option<f64>, Option<f64>, Vec<f64>); 12] = [
        ("ota_gain_ibias_lo", number(&row(&locked, "ota_gain"), "min"), None, vec![]),
        ("ota_gain_ibias_hi", number(&row(&locked, "ota_gain"), "min"), None, vec![]),
        ("ota_gain_window_lo", number(&row(&locked, "ota_gain"), "min"), None, vec![]),
        ("ota_gain_window_hi", number(&row(&locked, "ota_gain"), "min"), None, vec![]),
        ("ota_pm_stage", Some(o.pm_stage_deg_min), None, vec![]),
        ("swing_ibias_lo", Some(spec.rampgen.swing_v_min), None, vec![low]),
        ("ramp_deviation_ibias_lo", None, number(&row(&locked, "ramp_deviation"), "max"), vec![low]),
        ("ramp_deviation_ibias_hi", None, number(&row(&locked, "ramp_deviation"), "max"), vec![high]),
        ("vramp_headroom", Some(o.output_headroom_v), None, vec![low, high]),
        ("vramp_floor", Some(o.output_min_v), None, vec![low, high]),
        ("ota_input_cm", Some(o.input_cm_min_v), Some(o.input_cm_max_v), vec![low, high]),
        ("swing", Some(spec.rampgen.swing_v_min), None, vec![]),
    ];
    let mut wrong = Vec::new();
    for (name, min, max, at) in expected {
        let r = if name == "swing" { row(&locked, name) } else { row(&project, name) };
        if number(&r, "min") != min || number(&r, "max") != max {
            wrong.push(format!("{name}: min {:?} max {:?}, expected {min:?} {max:?}", number(&r, "min"), number(&r, "max")));
        }
        if scales(&r).iter().zip(&at).any(|(a, b)| (a - b).abs() > 1e-9) || scales(&r).len() != at.len() {
            wrong.push(format!("{name}: at ibias_scale {:?}, expected {at:?}", scales(&r)));
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}
