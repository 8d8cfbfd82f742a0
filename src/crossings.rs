use crate::datasheet::table::{number_cell, write_table};
use crate::digest::sha256_hex;
use crate::signoff::config::{load_config, significant, Config, Row};
use crate::signoff::run::{read_table, read_values, values_at_points};
use std::collections::BTreeSet;
use std::error::Error;
use std::fmt::Write as _;
use std::path::{Component, Path};

type Failure = Box<dyn Error>;

/// One value of the study's values.csv; the place carries its sample, if any.
#[derive(Clone, Debug, PartialEq)]
pub struct Value {
    pub row: String,
    pub place: String,
    pub value: f64,
    pub netlist: String,
}

/// What a `signoff sim` run of the study left: its values, the rows its table judged and the
/// netlists it simulated with their sha256.
#[derive(Clone, Debug, PartialEq)]
pub struct Study {
    pub values: Vec<Value>,
    pub rows: Vec<String>,
    pub netlists: Vec<(String, String)>,
}

/// The corners of the study: those that the configuration file itself declares, since the study
/// runs `signoff sim --corner` with exactly those (every corner where it declares none).
pub fn study_corners(config: &Config) -> Vec<String> {
    let own: Vec<String> = config.corners.iter().filter(|corner| corner.file == config.path).map(|corner| corner.name.clone()).collect();
    if own.is_empty() { config.corners.iter().map(|corner| corner.name.clone()).collect() } else { own }
}

/// Reads DIR, the spec folder of a `signoff sim` run of `config`: values.csv, table.md and the
/// netlists in ../netlists. Every row that table.md lists must have a value at each of its points at
/// every corner of the study; a crashed run leaves its row without values, and fails here.
pub fn read_study(config: &Config, dir: &Path) -> Result<Study, Failure> {
    let csv_path = dir.join("values.csv");
    let csv = csv_path.display().to_string();
    let values = read_values(&csv_path, config)?;
    let table = read_table(&dir.join("table.md"), config)?;
    let corners = study_corners(config);

    // every point of every judged row
    let mut rows = Vec::new();
    for row in config.rows.iter().filter(|row| table.iter().any(|(key, _)| key == row.table_key())) {
        let of_row: Vec<_> = values.iter().filter(|(name, _)| name == &row.name).map(|(_, value)| value).collect();
        values_at_points(config, row, &of_row, &csv, Some(&corners))?;
        let views: BTreeSet<&str> = of_row.iter().map(|value| value.netlist.as_str()).collect();
        if views.len() > 1 {
            return Err(format!("{csv}: row {} was simulated on both the layout and the schematic", row.name).into());
        }
        rows.push(row.name.clone());
    }
    if let Some((name, value)) = values.iter().find(|(name, _)| !rows.contains(name)) {
        return Err(format!("{csv}: line {}: row {name} has values, and table.md has no line for it", value.line).into());
    }

    // simulated netlists
    let folder = dir.parent().unwrap_or(Path::new(".")).join("netlists");
    let entries = std::fs::read_dir(&folder).map_err(|e| format!("{}: {e} (DIR must be the spec folder of a signoff sim run)", folder.display()))?;
    let mut files: Vec<String> = entries.filter_map(|entry| entry.ok()).map(|entry| entry.file_name().to_string_lossy().into_owned()).filter(|name| name.ends_with(".spice")).collect();
    files.sort();
    if files.is_empty() {
        return Err(format!("{}: no netlist (DIR must be the spec folder of a signoff sim run)", folder.display()).into());
    }
    let netlists = files.iter().map(|name| Ok((format!("netlists/{name}"), sha256_hex(&folder.join(name))?))).collect::<Result<_, Failure>>()?;

    let values = values.into_iter().map(|(row, value)| Value { row, place: value.label(), value: value.value, netlist: value.netlist }).collect();
    Ok(Study { values, rows, netlists })
}

/// The least margin of a row's values and where it lies; the first of equal margins.
pub fn worst<'a>(row: &Row, values: &[&'a Value]) -> Option<(&'a Value, f64)> {
    values.iter().filter_map(|v| row.margin(v.value).map(|m| (*v, m))).fold(None, |least, (v, m)| match least {
        Some((_, best)) if best <= m => least,
        _ => Some((v, m)),
    })
}

/// The document: each row's least margin with its place, then every place's values.
pub fn markdown(config: &Config, study: &Study, command: &str, commit: &str, version: &str) -> Result<String, Failure> {
    let values = &study.values;
    let rows: Vec<&Row> = config.rows.iter().filter(|row| row.has_limit() && study.rows.contains(&row.name)).collect();
    let mut places: Vec<&str> = Vec::new();
    for v in values {
        if !places.contains(&v.place.as_str()) {
            places.push(&v.place);
        }
    }
    let simulated: Vec<String> = study.netlists.iter().map(|(netlist, hash)| format!("{netlist} (sha256 {hash})")).collect();
    let mut d = String::new();
    let (block, benches) = if crate::datasheet::comparator::is_comparator(config) {
        ("the column comparator", "The comparator's shortest bench, cmp_tran,")
    } else {
        ("the ramp generator", "The ramp bench and ota_ac")
    };
    writeln!(d, "# Crossings of {block}\n")?;
    writeln!(d, "Generated by `{command}` at commit {commit} from a `signoff sim` run (signoff {version},")?;
    writeln!(d, "as `signoff --version` gave it when this was written, since a sim run records none). Do not edit.")?;
    writeln!(d, "That run simulated {}.\n", simulated.join(" and\n"))?;
    writeln!(d, "{benches} at every crossing that the specification's ranges allow, outside CI.")?;
    writeln!(d, "A negative margin is a miss and is in bold. \"layout\" marks a value simulated on the netlist")?;
    writeln!(d, "extracted from the cell's layout, \"schematic\" one simulated on the cell's own SPICE netlist.\n")?;
    writeln!(d, "## Least margin of each row\n")?;
    let mut least = Vec::new();
    let mut misses = 0;
    for row in &rows {
        let of_row: Vec<&Value> = values.iter().filter(|v| v.row == row.name).collect();
        let (v, m) = worst(row, &of_row).ok_or_else(|| format!("row {}: no value with a margin", row.name))?;
        misses += values.iter().filter(|x| x.row == row.name && row.margin(x.value).is_some_and(|m| m < 0.0)).count();
        let name = format!("{}{}", row.name, if row.stretch { " (stretch)" } else { "" });
        least.push(vec![name, row.limit(), significant(v.value, 5), row.unit.clone(), v.place.clone(), number_cell(m, 4, m < 0.0), v.netlist.clone()]);
    }
    write_table(&mut d, &["row", "limit", "worst", "unit", "where", "margin", "judged on"], &least)?;
    writeln!(d, "\n{misses} values miss their row.\n")?;

    writeln!(d, "## Every value\n")?;
    let mut header = vec!["where"];
    header.extend(rows.iter().map(|row| row.name.as_str()));
    let mut every = Vec::new();
    for place in places {
        let mut line = vec![place.to_string()];
        for row in &rows {
            let here: Vec<String> = values
                .iter()
                .filter(|v| v.row == row.name && v.place == place)
                .map(|v| number_cell(v.value, 4, row.margin(v.value).is_some_and(|m| m < 0.0)))
                .collect();
            line.push(here.join(" / "));
        }
        every.push(line);
    }
    write_table(&mut d, &header, &every)?;
    Ok(d)
}

/// The version that `signoff --version` prints ("signoff 1.6c" gives "1.6c").
fn signoff_version() -> Result<String, Failure> {
    let output = std::process::Command::new("signoff").arg("--version").output().map_err(|e| format!("signoff --version: {e}"))?;
    let text = String::from_utf8_lossy(&output.stdout);
    let version = text.lines().next().and_then(|line| line.strip_prefix("signoff ")).map(str::trim).filter(|version| !version.is_empty());
    match version {
        Some(version) if output.status.success() => Ok(version.to_string()),
        _ => Err(format!("signoff --version printed '{}', not 'signoff VERSION': the document must name the version", text.trim()).into()),
    }
}

/// How the document's command names a path it was given: from the project root where the path lies
/// inside it, else by `placeholder`, since a document names no folder outside the project. A relative
/// path is taken as given, and one that climbs out of the root with .. gets the placeholder.
fn shown_path(root: &Path, given: &Path, placeholder: &str) -> String {
    let mut parts: Vec<String> = Vec::new();
    if given.is_absolute() {
        let inside = match (std::fs::canonicalize(root), std::fs::canonicalize(given)) {
            (Ok(root), Ok(given)) => given.strip_prefix(&root).map(Path::to_path_buf).ok(),
            _ => None,
        };
        let Some(inside) = inside else { return placeholder.to_string() };
        parts.extend(inside.components().map(|part| part.as_os_str().to_string_lossy().into_owned()));
    } else {
        for part in given.components() {
            match part {
                Component::Normal(name) => parts.push(name.to_string_lossy().into_owned()),
                Component::CurDir => {}
                Component::ParentDir => {
                    if parts.pop().is_none() {
                        return placeholder.to_string();
                    }
                }
                Component::RootDir | Component::Prefix(_) => return placeholder.to_string(),
            }
        }
    }
    if parts.is_empty() { ".".to_string() } else { parts.join("/") }
}

/// Reads DIR, the spec folder of a `signoff sim` run of `config`, and writes the document to `out`.
/// Paths are taken from the folder the command runs in, the project root.
pub fn write(config: &Path, dir: &Path, out: &Path) -> Result<(), Failure> {
    let root = std::env::current_dir().map_err(|e| format!("the working folder: {e}"))?;
    let commit = std::process::Command::new("git").args(["rev-parse", "--short", "HEAD"]).output().ok().filter(|o| o.status.success()).map(|o| String::from_utf8_lossy(&o.stdout).trim().to_string()).ok_or("git rev-parse failed: the document must name its commit")?;
    write_from(&root, config, dir, out, &commit, &signoff_version()?)
}

/// `write` from the project root `root`, at `commit` and with signoff `version`.
pub fn write_from(root: &Path, config: &Path, dir: &Path, out: &Path, commit: &str, version: &str) -> Result<(), Failure> {
    let config_path = config.to_string_lossy().into_owned();
    let loaded = load_config(root, &config_path)?;
    let study = read_study(&loaded, &root.join(dir))?;
    let command = format!("azuslope crossings {} {}", shown_path(root, config, "CONFIG"), shown_path(root, dir, "DIR"));
    let text = markdown(&loaded, &study, &command, commit, version)?;
    std::fs::write(out, text).map_err(|e| format!("{}: {e}", out.display()).into())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cases::{self, edit};
    use std::path::PathBuf;

    // The case in tests/cases/crossings: the study's corners x_lo and x_hi on top of base.toml's tt and
    // ss_lo. Least margins: gain 66.2 - 60 = 6.2 at x_hi; offset min(0.18, 0.02) = 0.02 at x_hi;
    // current 100 - 99.5 = 0.5 at x_lo (worst first); input_cm 1.55 - 1.552 = -0.002 at x_hi bias=1.1,
    // the one miss. drift has no limit and offset_mc no line in table.md (a run without samples).
    fn case() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/crossings")
    }

    fn generate(root: &Path) -> Result<String, Failure> {
        let config = load_config(root, "config.toml")?;
        let study = read_study(&config, &root.join("spec"))?;
        markdown(&config, &study, "azuslope crossings config.toml spec", "abc1234", "1.6c")
    }

    fn copy(name: &str) -> PathBuf {
        cases::copy(&case(), &["base.toml", "config.toml", "spec/values.csv", "spec/table.md", "netlists/amp.spice"], name)
    }

    fn failure(folder: &Path) -> String {
        generate(folder).expect_err("the broken case must fail").to_string()
    }

    fn row(min: Option<f64>, max: Option<f64>) -> Row {
        Row { name: "r".into(), figure: "b.f".into(), min, max, unit: "V".into(), about: String::new(), stretch: false, samples: 0, at: vec![], corners: vec![], file: String::new() }
    }

    fn value(place: &str, value: f64) -> Value {
        Value { row: "r".into(), place: place.into(), value, netlist: "layout".into() }
    }

    #[test]
    fn worst_takes_the_least_margin_in_either_order() {
        let r = row(Some(0.4), Some(0.6));
        // 0.59 is 0.01 from the top, 0.45 is 0.05 from the bottom, 0.39 is past it
        let (a, b, c) = (value("a", 0.45), value("b", 0.59), value("c", 0.39));
        assert_eq!(worst(&r, &[&a, &b]).unwrap().0.place, "b");
        assert_eq!(worst(&r, &[&b, &a]).unwrap().0.place, "b");
        let (v, m) = worst(&r, &[&a, &c, &b]).unwrap();
        assert_eq!(v.place, "c");
        assert!((m + 0.01).abs() < 1e-12);
        assert!(worst(&row(None, None), &[&a]).is_none());
    }

    #[test]
    fn the_study_names_version_netlists_and_views_and_gives_each_least_margin() {
        let text = generate(&case()).unwrap();
        assert!(text.contains("at commit abc1234 from a `signoff sim` run (signoff 1.6c,"), "{text}");
        assert!(text.contains("That run simulated netlists/amp.spice (sha256 ee5f9ad257f80aed0202f253ce29c375189dbb6c4baba02a2f0643b522371158)."), "{text}");
        let table: Vec<&str> = text.lines().skip_while(|line| !line.starts_with("| row |")).skip(2).take_while(|line| line.starts_with('|')).collect();
        let expected = [
            "| gain | at least 60 | 66.2 | dB | x_hi | 6.2 | layout |",
            "| offset | at least 0.4, at most 0.6 | 0.58 | % FS | x_hi | 0.02 | layout |",
            "| current (stretch) | at most 100 | 99.5 | uA | x_lo | 0.5 | layout |",
            "| input_cm | at least 0.25, at most 1.55 | 1.552 | V | x_hi bias=1.1 | **-0.002** | layout |",
        ];
        assert_eq!(table, expected, "{text}");
        assert!(text.contains("\n1 values miss their row.\n"), "{text}");
        assert!(text.contains("| x_hi bias=1.1 |  |  |  | 0.62 / **1.552** |"), "{text}");
    }

    #[test]
    fn a_folder_given_absolute_is_named_from_the_project_root() {
        let out = copy("absolute").join("crossings.md");
        write_from(&case(), &case().join("config.toml"), &case().join("spec"), &out, "abc1234", "1.6c").unwrap();
        let text = std::fs::read_to_string(&out).unwrap();
        assert!(text.contains("Generated by `azuslope crossings config.toml spec` at commit abc1234"), "{text}");
        assert!(!text.contains(&case().display().to_string()), "{text}");
        let absolute: Vec<&str> = text.split(|c: char| c.is_whitespace() || "`()'\"".contains(c)).filter(|word| word.starts_with('/') && word.len() > 1).collect();
        assert!(absolute.is_empty(), "{absolute:?} in {text}");
    }

    #[test]
    fn a_folder_outside_the_project_is_named_by_a_placeholder() {
        let folder = copy("outside");
        let out = folder.join("crossings.md");
        write_from(&case(), &folder.join("config.toml"), &folder.join("spec"), &out, "abc1234", "1.6c").unwrap();
        let text = std::fs::read_to_string(&out).unwrap();
        assert!(text.contains("Generated by `azuslope crossings CONFIG DIR` at commit abc1234"), "{text}");
        assert!(!text.contains(&folder.display().to_string()), "{text}");
        let root = case();
        assert_eq!(shown_path(&root, Path::new("./spec/../spec"), "DIR"), "spec");
        assert_eq!(shown_path(&root, Path::new("."), "DIR"), ".");
        assert_eq!(shown_path(&root, Path::new("../crossings/spec"), "DIR"), "DIR");
        assert_eq!(shown_path(&root, Path::new("/no/such/folder"), "DIR"), "DIR");
    }

    #[test]
    fn the_study_corners_are_the_configurations_own() {
        let config = load_config(&case(), "config.toml").unwrap();
        assert_eq!(study_corners(&config), ["x_lo", "x_hi"]);
        let base = load_config(&case(), "base.toml").unwrap();
        assert_eq!(study_corners(&base), ["tt", "ss_lo"]);
    }

    #[test]
    fn a_missing_corner_or_point_fails_naming_it() {
        let folder = copy("missing_corner");
        edit(&folder, "spec/values.csv", "gain,x_hi,66.2,dB,layout\n", "");
        assert!(failure(&folder).contains("row gain has no value at x_hi"));
        let folder = copy("missing_point");
        edit(&folder, "spec/values.csv", "input_cm,x_lo bias=1.1,0.6,V,layout\ninput_cm,x_lo bias=1.1,1.52,V,layout\n", "");
        assert!(failure(&folder).contains("row input_cm has no value at x_lo bias=1.1"));
        // signoff writes no value of a row where one of its runs crashed, and calls it not measured
        let folder = copy("crashed");
        edit(&folder, "spec/values.csv", "current,x_lo,99.5,uA,layout\ncurrent,x_hi,80.0,uA,layout\n", "");
        edit(&folder, "spec/table.md", "| at most 100 | 99.5 | uA | x_lo | 80 | 99.5 | met (stretch) |", "| at most 100 |  | uA |  |  |  | not measured (stretch) |");
        assert!(failure(&folder).contains("row current has no value at x_lo, x_hi"));
    }

    #[test]
    fn a_value_outside_the_study_or_without_its_table_line_fails() {
        let folder = copy("other_corner");
        edit(&folder, "spec/values.csv", "gain,x_lo,70.5", "gain,x_lo,70.5,dB,layout\ngain,tt,71.0");
        assert!(failure(&folder).contains("'tt' is no point of row gain"));
        let folder = copy("no_table_line");
        edit(&folder, "spec/table.md", "| common-mode drift, printed | no limit | 0.01 | V | x_lo | 0.01 | 0.02 | printed |\n", "");
        assert!(failure(&folder).contains("row drift has values, and table.md has no line for it"));
        let folder = copy("two_views");
        edit(&folder, "spec/values.csv", "offset,x_hi,0.58,% FS,layout", "offset,x_hi,0.58,% FS,schematic");
        assert!(failure(&folder).contains("row offset was simulated on both the layout and the schematic"));
    }

    #[test]
    fn missing_or_garbled_files_fail() {
        let folder = copy("no_netlists");
        std::fs::remove_file(folder.join("netlists/amp.spice")).unwrap();
        assert!(failure(&folder).contains("no netlist"));
        std::fs::remove_dir(folder.join("netlists")).unwrap();
        assert!(failure(&folder).contains("signoff sim run"));
        let folder = copy("no_table");
        std::fs::remove_file(folder.join("spec/table.md")).unwrap();
        assert!(failure(&folder).contains("table.md"));
        let folder = copy("garbled_value");
        edit(&folder, "spec/values.csv", "gain,x_hi,66.2", "gain,x_hi,half");
        assert!(failure(&folder).contains("line 3: 'half' is not a number"));
        let folder = copy("nan");
        edit(&folder, "spec/values.csv", "gain,x_hi,66.2", "gain,x_hi,NaN");
        assert!(failure(&folder).contains("not a finite number"));
        let folder = copy("no_header");
        edit(&folder, "spec/values.csv", "row,where,value,unit,netlist\n", "");
        assert!(failure(&folder).contains("header"));
    }
}
