// rules/measure.py on the layouts that tests/cases/rules/cases.py draws.
//
// Two cases worked by hand:
//
// lu_between_ties: N+ Activ over x 0..28, y 0..1 um; a tie at x -3..-2, y 0..1 and another at
// x 30..31, y 4..5. A point (x, 0) of the strip is x + 2 from the first tie and
// sqrt((30 - x)^2 + 4^2) from the second; y = 0 is the farthest row from the second tie and no
// nearer the first. The farthest point balances the two:
//   (x + 2)^2 = (30 - x)^2 + 16, so 64 x = 900 + 16 - 4 and x = 14.25, at 14.25 + 2 = 16.25 um
//   (check: sqrt(15.75^2 + 4^2) = sqrt(264.0625) = 16.25). The strip's corners give only 2.0 and
//   sqrt(2^2 + 4^2) = 4.47 um, so a search of the corners alone is caught, as is a factor of 2.
//
// m1_e_hand: a Metal1 line 0.5 um wide (x 0..0.5, y 0..5) beside a 0.2 um line at x 0.725..0.925,
// y 1..3. The 0.5 um line is wider than 0.3 um and the two face each other over 2 um, above 1 um,
// so M1.e applies: space 0.725 - 0.5 = 0.225 um against 0.22 um, margin +0.005 um.

use azuslope::tech::script::{rules_module, spacings};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn python() -> String {
    std::env::var("PYTHON_EXE").unwrap_or_else(|_| "python3".into())
}

/// The cases' GDS files, drawn once for every test of this file.
fn cases() -> &'static Path {
    static FOLDER: OnceLock<PathBuf> = OnceLock::new();
    FOLDER.get_or_init(|| {
        let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("rules_cases");
        let _ = std::fs::remove_dir_all(&folder);
        let status = Command::new(python()).arg(root().join("tests/cases/rules/cases.py")).arg(&folder).status().expect("python");
        assert!(status.success(), "cases.py: {status}");
        folder
    })
}

struct Measured {
    exit: i32,
    text: String,
}

impl Measured {
    /// The text after `cell.rule = `.
    fn figure(&self, cell: &str, rule: &str) -> &str {
        let key = format!("{cell}.{rule} = ");
        let line = self.text.lines().find(|line| line.starts_with(&key)).unwrap_or_else(|| panic!("no {key}in\n{}", self.text));
        &line[key.len()..]
    }
}

fn measure(paths: &[PathBuf]) -> Measured {
    let output = Command::new(python()).arg(root().join("rules/measure.py")).args(paths).output().expect("python");
    Measured { exit: output.status.code().expect("exit code"), text: String::from_utf8_lossy(&output.stdout).into_owned() }
}

fn case(name: &str) -> Measured {
    measure(&[cases().join(format!("{name}.gds"))])
}

/// The number that starts a figure, and the x of its place.
fn number(figure: &str) -> (f64, Option<f64>) {
    let value = figure.split(' ').next().unwrap().parse().unwrap_or_else(|_| panic!("no number in '{figure}'"));
    let x = figure.split_once(" at (").map(|(_, rest)| rest.split(',').next().unwrap().parse().unwrap());
    (value, x)
}

#[test]
fn the_layer_table_is_the_one_src_tech_writes() {
    let committed = std::fs::read_to_string(root().join("rules/sg13g2.py")).unwrap();
    assert_eq!(committed, rules_module(), "rules/sg13g2.py differs from src/tech: run `azuslope rules-table`");
}

#[test]
fn spacing_grid_five_nm_either_side() {
    let mut runs = Vec::new();
    for spacing in spacings() {
        let stem = spacing.rule.to_lowercase().replace('.', "_");
        let past = (spacing.space - 5) as f64 / 1000.0;
        let clear = (spacing.space + 5) as f64 / 1000.0;
        for (suffix, exit, value) in [
            ("space_under", 1, Some(past)),
            ("space_over", 0, Some(clear)),
            ("width_under", 0, None),
            ("width_over", 1, Some(past)),
            ("run_under", 0, None),
            ("run_over", 1, Some(past)),
            ("both_wide", 1, Some(past)),
        ] {
            runs.push((spacing.rule, format!("{stem}_{suffix}"), exit, value));
        }
    }

    let results: Vec<(String, Measured)> = std::thread::scope(|scope| {
        let chunks: Vec<_> = runs.chunks(runs.len().div_ceil(4)).collect();
        let handles: Vec<_> = chunks
            .into_iter()
            .map(|chunk| scope.spawn(move || chunk.iter().map(|(_, name, ..)| (name.clone(), case(name))).collect::<Vec<_>>()))
            .collect();
        handles.into_iter().flat_map(|handle| handle.join().unwrap()).collect()
    });

    let mut wrong = Vec::new();
    for ((rule, name, exit, value), (_, measured)) in runs.iter().zip(&results) {
        let figure = measured.figure(name, rule);
        let right = match value {
            Some(value) => figure.starts_with(&format!("{value:.3} um at ")),
            None => figure.starts_with("none"),
        };
        if measured.exit != *exit || !right {
            wrong.push(format!("{name}: exit {} (expected {exit}), {rule} = {figure}", measured.exit));
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}

#[test]
fn worked_and_special_cases() {
    let expect: toml::Table = std::fs::read_to_string(root().join("tests/cases/rules/expect.toml")).unwrap().parse().unwrap();
    let mut wrong = Vec::new();
    for entry in expect["case"].as_array().unwrap() {
        let name = entry["name"].as_str().unwrap();
        let measured = case(name);
        let exit = entry["exit"].as_integer().unwrap() as i32;
        if measured.exit != exit {
            wrong.push(format!("{name}: exit {} (expected {exit})\n{}", measured.exit, measured.text));
            continue;
        }
        let unmeasured = |text: &str| measured.text.lines().any(|line| line.starts_with("unmeasured = ") && line.contains(text));
        let Some(rule) = entry.get("rule").and_then(|rule| rule.as_str()) else {
            let text = entry["text"].as_str().unwrap();
            if !unmeasured(text) {
                wrong.push(format!("{name}: no unmeasured line with '{text}'\n{}", measured.text));
            }
            continue;
        };
        if let Some(text) = entry.get("unmeasured").and_then(|text| text.as_str()) {
            if !unmeasured(text) {
                wrong.push(format!("{name}: no unmeasured line with '{text}'\n{}", measured.text));
            }
        }
        let figure = measured.figure(name, rule);
        if let Some(text) = entry.get("text").and_then(|text| text.as_str()) {
            if !figure.contains(text) {
                wrong.push(format!("{name}: {rule} = {figure}, without '{text}'"));
            }
            continue;
        }
        let (value, x) = number(figure);
        let expected = entry["value"].as_float().unwrap();
        if (value - expected).abs() > 0.0015 {
            wrong.push(format!("{name}: {rule} = {figure}, expected {expected:.3} um"));
        }
        if let Some(at_x) = entry.get("at_x").and_then(|x| x.as_float()) {
            if x.is_none_or(|x| (x - at_x).abs() > 0.0015) {
                wrong.push(format!("{name}: {rule} = {figure}, expected at x = {at_x:.3} um"));
            }
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}

#[test]
fn every_drawn_case_has_an_expectation() {
    let expect = std::fs::read_to_string(root().join("tests/cases/rules/expect.toml")).unwrap();
    let grid: Vec<String> = spacings().iter().map(|spacing| spacing.rule.to_lowercase().replace('.', "_")).collect();
    for file in std::fs::read_dir(cases()).unwrap() {
        let name = file.unwrap().path().file_stem().unwrap().to_string_lossy().into_owned();
        let in_grid = grid.iter().any(|stem| name.starts_with(&format!("{stem}_")) && ["space_", "width_", "run_", "both_wide"].iter().any(|kind| name[stem.len() + 1..].starts_with(kind)));
        assert!(in_grid || expect.contains(&format!("name = \"{name}\"")), "{name}.gds has no expectation");
    }
}

#[test]
fn a_missing_file_fails_and_the_others_are_still_measured() {
    let measured = measure(&[cases().join("lu_under.gds"), cases().join("not_drawn.gds"), cases().join("m1_e_hand.gds")]);
    assert_eq!(measured.exit, 2, "{}", measured.text);
    assert!(measured.text.contains("not_drawn.gds: no such file"), "{}", measured.text);
    assert!(measured.figure("lu_under", "LU.b").starts_with("19.995 um"));
    assert!(measured.figure("m1_e_hand", "M1.e").starts_with("0.225 um"));
    assert!(measured.text.trim_end().ends_with(&format!("rules = ERROR: not measured: {}", cases().join("not_drawn.gds").display())), "{}", measured.text);
}

#[test]
fn a_stray_top_cell_fails_and_the_good_one_is_still_measured() {
    let measured = case("stray");
    assert_eq!(measured.exit, 2, "{}", measured.text);
    assert!(measured.figure("stray", "LU.b").starts_with("2.000 um"), "{}", measured.text);
}

#[test]
fn a_failure_to_write_the_report_is_no_rule_break() {
    let output = Command::new(python())
        .arg(root().join("rules/measure.py"))
        .arg("--out")
        .arg(cases().join("no_folder/rules.txt"))
        .arg(cases().join("lu_under.gds"))
        .output()
        .expect("python");
    assert_eq!(output.status.code(), Some(2), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(String::from_utf8_lossy(&output.stderr).contains("rules = ERROR: FileNotFoundError"));
}

#[test]
fn a_break_and_a_pass_together_fail() {
    let measured = measure(&[cases().join("lu_under.gds"), cases().join("m2_e_notch.gds")]);
    assert_eq!(measured.exit, 1, "{}", measured.text);
    let notch = cases().join("m2_e_notch.gds");
    assert!(measured.text.trim_end().ends_with(&format!("rules = FAIL: past the rule: m2_e_notch.M2.e ({})", notch.display())), "{}", measured.text);
}
