use azuslope::spec::comparator::{is_comparator, ComparatorSpec};
use std::path::{Path, PathBuf};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn good_text() -> String {
    std::fs::read_to_string(root().join("specs/comparator.toml")).unwrap()
}

/// specs/comparator.toml with `from` replaced by `to` (which must be there once), written to a
/// temporary file of its own.
fn edited(name: &str, from: &str, to: &str) -> PathBuf {
    let text = good_text();
    assert_eq!(text.matches(from).count(), 1, "`{from}` must be in specs/comparator.toml once");
    let dir = std::env::temp_dir().join(format!("azuslope-cmp-spec-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(format!("{name}.toml"));
    std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
    path
}

fn fails(name: &str, from: &str, to: &str, key: &str, value: &str, reason: &str) {
    let path = edited(name, from, to);
    let error = ComparatorSpec::load(&path).expect_err(name);
    assert_eq!((error.key.as_str(), error.value.as_str()), (key, value), "{name}: {error}");
    assert!(error.reason.contains(reason), "{name}: {error}");
    let shown = error.to_string();
    assert!(shown.contains(&path.display().to_string()) && shown.contains(key) && shown.contains(value), "{shown}");
}

#[test]
fn the_committed_specification_loads_and_is_a_comparators() {
    let path = root().join("specs/comparator.toml");
    let spec = ComparatorSpec::load(&path).unwrap_or_else(|e| panic!("{e}"));
    assert!(is_comparator(&path));
    assert!(!is_comparator(&root().join("specs/rampgen.toml")));
    assert_eq!(spec.typical().name, "tt");
    // Cr/Cc maps the column's 0.6 V onto VRAMP's least window span of 0.779 V
    assert!((spec.ratio() - 0.6 / 0.779).abs() < 1e-12);
}

#[test]
fn bad_values_name_file_key_and_value() {
    fails("nokit", "kit = \"ihp-sg13g2\"", "kit = \"nokit\"", "kit", "\"nokit\"", "not on this machine");
    fails("unknown_key", "[ramp]\n", "[ramp]\nslope = 1.0\n", "ramp.slope", "1.0", "unknown key in ramp");
    fails("falling_signals", "signals_v = [0.0, 0.15, 0.3, 0.45, 0.6]", "signals_v = [0.0, 0.3, 0.15, 0.45, 0.6]", "column.signals_v[2]", "0.15", "must rise");
    fails("signal_past_range", "signals_v = [0.0, 0.15, 0.3, 0.45, 0.6]", "signals_v = [0.0, 0.15, 0.3, 0.45, 0.61]", "column.signals_v[4]", "0.61", "from 0 to column.signal_max_v");
    fails("offset_target_at_limit", "offset_target_mv = 0.9", "offset_target_mv = 2.0", "design.offset_target_mv", "2.0", "below limits.offset_mv_max");
    fails("reset_below_signal", "column_reset_v = 1.09", "column_reset_v = 0.59", "corner[1].column_reset_v", "0.59", "above VSS");
    fails("span_above_tt", "window_span_min_v = 0.779", "window_span_min_v = 0.96", "ramp.window_span_min_v", "0.96", "at most ramp.window_span_tt_v");
    fails("not_a_number", "cbus_pf = 5.0", "cbus_pf = \"5p\"", "ramp.cbus_pf", "\"5p\"", "expected a finite number");
    fails("garbled", "[design]", "[design", "line 74, column 8", "[design", "not valid TOML");
}

/// The corners, the bus and the line repeat those of the locked limits, and [limits] their rows.
#[test]
fn the_specification_repeats_the_locked_limits() {
    let spec = ComparatorSpec::load(&root().join("specs/comparator.toml")).unwrap();
    let path = root().join("signoff/comparator.limits.toml");
    let locked: toml::Table = std::fs::read_to_string(&path).unwrap().parse().unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let number = |v: &toml::Value| v.as_float().or(v.as_integer().map(|i| i as f64)).unwrap();
    let corners = locked["corner"].as_array().unwrap();
    assert_eq!(corners.len(), spec.corners.len());
    for (theirs, ours) in corners.iter().zip(&spec.corners) {
        assert_eq!(theirs["name"].as_str(), Some(ours.name.as_str()));
        assert_eq!(theirs["process"].as_str(), Some(ours.process.as_str()));
        assert_eq!(theirs.get("cap").and_then(|c| c.as_str()).unwrap_or("typ"), ours.cap);
        assert_eq!(number(&theirs["vdd"]), ours.vdd_v, "{}", ours.name);
        assert_eq!(number(&theirs["temp"]), ours.temp_c, "{}", ours.name);
        assert!((number(&theirs["params"]["cbus"]) - spec.ramp.cbus_pf * 1e-12).abs() < 1e-20, "{}", ours.name);
        assert!((number(&theirs["params"]["cline"]) - spec.column.cline_pf * 1e-12).abs() < 1e-20, "{}", ours.name);
    }
    let limit = |row: &str, key: &str| -> f64 {
        let spec_row = locked["spec"].as_array().unwrap().iter().find(|r| r["name"].as_str() == Some(row)).unwrap_or_else(|| panic!("no row {row}"));
        number(&spec_row[key])
    };
    let l = &spec.limits;
    assert_eq!(l.delay_spread_ns_max, limit("delay_spread", "max"));
    assert_eq!(l.delay_ns_max, limit("delay", "max"));
    assert_eq!(l.offset_mv_max, limit("offset_mc", "max"));
    assert_eq!(-l.offset_mv_max, limit("offset_mc", "min"));
    assert_eq!(l.kickback_uv_max, limit("kickback", "max"));
    assert_eq!(l.current_ua_max, limit("current", "max"));
    assert_eq!(l.width_um_max, limit("width", "max"));
    assert_eq!(l.area_um2_max, limit("area", "max"));
}
