use crate::digest::sha256_hex;
use std::collections::BTreeSet;
use std::error::Error;
use std::fmt::Write as _;
use std::path::Path;

type Failure = Box<dyn Error>;

const TABLE_HEADER: &str = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |";
const VALUES_HEADER: &str = "row,where,value,unit,netlist";
const SIZES: [&str; 3] = ["area_um2", "width_um", "height_um"];

const DESIGN: &str = "The ramp generator serves a column-parallel single-slope ADC. A differential charge-pump
triangle generator drives VOP and VOM, an inverting switched-capacitor buffer around an OTA turns
their difference into VRAMP, and an rppd string sets the offset between the two ramps (SEL low for
ramp 1, high for ramp 2). The table gives every row of the sign-off configuration at every corner
of that run, each value with its limit, its margin and the netlist on which it was judged.";

// CONFIGURATION

#[derive(Clone, Debug)]
pub struct Corner {
    pub name: String,
    typical: bool,
}

#[derive(Clone, Debug)]
pub struct Row {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub unit: String,
    pub about: String,
    pub stretch: bool,
    pub samples: usize,
    pub at: Vec<(String, Vec<toml::Value>)>,
    pub corners: Vec<String>,
    pub file: String,
}

impl Row {
    /// value - min and max - value, the lesser of the two for a row with both limits
    pub fn margin(&self, value: f64) -> Option<f64> {
        match (self.min.map(|min| value - min), self.max.map(|max| max - value)) {
            (Some(below), Some(above)) => Some(below.min(above)),
            (below, above) => below.or(above),
        }
    }

    pub fn has_limit(&self) -> bool {
        self.min.is_some() || self.max.is_some()
    }

    /// signoff's wording, as in table.md
    pub fn limit(&self) -> String {
        let words: Vec<String> = [("at least", self.min), ("at most", self.max)]
            .into_iter()
            .filter_map(|(word, bar)| bar.map(|bar| format!("{word} {}", significant(bar, 7))))
            .collect();
        if words.is_empty() { "no limit".into() } else { words.join(", ") }
    }

    fn source(&self) -> &str {
        self.figure.rsplit_once('.').map_or("", |(source, _)| source)
    }

    fn quantity(&self) -> String {
        self.figure.rsplit_once('.').map_or(String::new(), |(_, quantity)| quantity.to_lowercase())
    }

    /// The Row column of table.md names a row by its about text, or its name without one.
    fn table_key(&self) -> &str {
        if self.about.is_empty() { &self.name } else { &self.about }
    }
}

#[derive(Clone, Debug)]
pub struct Config {
    pub path: String,
    pub name: String,
    pub corners: Vec<Corner>,
    pub rows: Vec<Row>,
    pub benches: Vec<String>,
    pub netlists: Vec<String>,
}

impl Config {
    pub fn is_size(&self, row: &Row) -> bool {
        SIZES.contains(&row.quantity().as_str()) && !self.benches.iter().any(|bench| bench == row.source())
    }
}

fn read_tables(root: &Path, path: &str, tables: &mut Vec<(String, toml::Table)>, depth: usize) -> Result<(), Failure> {
    if depth > 8 {
        return Err(format!("{path}: includes nest more than 8 deep").into());
    }
    let text = std::fs::read_to_string(root.join(path)).map_err(|e| format!("{path}: {e}"))?;
    let table: toml::Table = text.parse().map_err(|e: toml::de::Error| format!("{path}: {}", e.message().trim()))?;
    let includes = match table.get("include") {
        None => vec![],
        Some(toml::Value::String(include)) => vec![include.clone()],
        Some(toml::Value::Array(items)) => items
            .iter()
            .map(|item| item.as_str().map(str::to_string).ok_or_else(|| format!("{path}: include holds {item}, not a path")))
            .collect::<Result<_, _>>()?,
        Some(other) => return Err(format!("{path}: include = {other} is not a path").into()),
    };
    for include in includes {
        read_tables(root, &include, tables, depth + 1)?;
    }
    tables.push((path.to_string(), table));
    Ok(())
}

fn entries<'a>(tables: &'a [(String, toml::Table)], key: &str) -> Vec<(&'a str, &'a toml::Table)> {
    let mut found = Vec::new();
    for (path, table) in tables {
        if let Some(toml::Value::Array(items)) = table.get(key) {
            found.extend(items.iter().filter_map(|item| item.as_table()).map(|item| (path.as_str(), item)));
        }
    }
    found
}

fn text(table: &toml::Table, key: &str) -> Option<String> {
    table.get(key).and_then(|value| value.as_str()).map(str::to_string)
}

fn number(table: &toml::Table, key: &str, what: &str) -> Result<Option<f64>, Failure> {
    match table.get(key) {
        None => Ok(None),
        Some(toml::Value::Float(value)) => Ok(Some(*value)),
        Some(toml::Value::Integer(value)) => Ok(Some(*value as f64)),
        Some(other) => Err(format!("{what}: {key} = {other} is not a number").into()),
    }
}

fn spec_row(path: &str, entry: &toml::Table) -> Result<Row, Failure> {
    let name = text(entry, "name").ok_or_else(|| format!("{path}: a [[spec]] row has no name"))?;
    let what = format!("{path}: row {name}");
    if let Some(statistic) = text(entry, "statistic").filter(|statistic| statistic != "worst") {
        return Err(format!("{what}: statistic = \"{statistic}\" has no form in the datasheet").into());
    }
    let samples = match entry.get("samples") {
        None => 0,
        Some(toml::Value::Integer(samples)) if *samples >= 2 => *samples as usize,
        Some(other) => return Err(format!("{what}: samples = {other} is not 2 or more").into()),
    };
    let mut at = Vec::new();
    if let Some(table) = entry.get("at") {
        let table = table.as_table().ok_or_else(|| format!("{what}: at is not a table"))?;
        for (key, values) in table {
            let values = match values {
                toml::Value::Array(values) if !values.is_empty() => values.clone(),
                toml::Value::Array(_) => return Err(format!("{what}: at.{key} is empty").into()),
                value => vec![value.clone()],
            };
            at.push((key.to_lowercase(), values));
        }
    }
    let corners = match entry.get("corners") {
        None => vec![],
        Some(toml::Value::Array(names)) => names
            .iter()
            .map(|name| name.as_str().map(str::to_string).ok_or_else(|| format!("{what}: corners holds {name}")))
            .collect::<Result<_, _>>()?,
        Some(other) => return Err(format!("{what}: corners = {other} is not a list").into()),
    };
    Ok(Row {
        figure: text(entry, "figure").unwrap_or_default(),
        min: number(entry, "min", &what)?,
        max: number(entry, "max", &what)?,
        unit: text(entry, "unit").unwrap_or_default(),
        about: text(entry, "about").unwrap_or_default(),
        stretch: entry.get("stretch").and_then(|stretch| stretch.as_bool()).unwrap_or(false),
        samples,
        at,
        corners,
        file: path.to_string(),
        name,
    })
}

/// Reads a signoff configuration and its includes (paths relative to `root`). Rows of included
/// files come first, in their order.
pub fn load_config(root: &Path, path: &str) -> Result<Config, Failure> {
    let mut tables = Vec::new();
    read_tables(root, path, &mut tables, 0)?;
    let own = &tables.last().expect("the configuration itself").1;
    let stem = Path::new(path).file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
    let name = text(own, "name").unwrap_or(stem);

    // corners
    let mut corners = Vec::new();
    for (file, entry) in entries(&tables, "corner") {
        let corner = text(entry, "name").ok_or_else(|| format!("{file}: a [[corner]] has no name"))?;
        let process = text(entry, "process").unwrap_or_else(|| corner.clone()).to_lowercase();
        let typical = process == "tt" && ["res", "cap", "hbt"].iter().all(|part| text(entry, part).is_none_or(|kind| kind == "typ"));
        corners.push(Corner { name: corner, typical });
    }
    if corners.is_empty() {
        return Err(format!("{path}: no [[corner]]").into());
    }

    // rows
    let mut rows: Vec<Row> = Vec::new();
    for (file, entry) in entries(&tables, "spec") {
        let row = spec_row(file, entry)?;
        if rows.iter().any(|other| other.name == row.name) {
            return Err(format!("{file}: two rows are named {}", row.name).into());
        }
        rows.push(row);
    }
    if rows.is_empty() {
        return Err(format!("{path}: no [[spec]] row").into());
    }
    let benches = entries(&tables, "bench").into_iter().filter_map(|(_, entry)| text(entry, "name")).collect();

    // judged netlists
    let library = tables.iter().find_map(|(_, table)| table.get("library").and_then(|library| library.as_table()));
    let pattern = library.and_then(|library| text(library, "schematic")).ok_or_else(|| format!("{path}: no [library] schematic"))?;
    let cells: Vec<String> = library
        .and_then(|library| library.get("cells"))
        .and_then(|cells| cells.as_array())
        .map(|cells| cells.iter().filter_map(|cell| cell.as_str().map(str::to_string)).collect())
        .unwrap_or_default();
    if cells.is_empty() {
        return Err(format!("{path}: no [library] cells").into());
    }
    let cell_entries = entries(&tables, "cell");
    let netlists = cells
        .iter()
        .map(|cell| {
            let own = cell_entries.iter().find(|(_, entry)| text(entry, "name").as_deref() == Some(cell.as_str()));
            own.and_then(|(_, entry)| text(entry, "schematic")).unwrap_or_else(|| pattern.replace("{cell}", cell))
        })
        .collect();
    Ok(Config { path: path.to_string(), name, corners, rows, benches, netlists })
}

// POINTS

/// A place where a row must have a value: one run of its bench, or a size of a layout.
#[derive(Clone, Debug)]
enum Point {
    Size(String),
    Run { corner: String, at: Vec<(String, toml::Value)> },
}

impl Point {
    fn label(&self) -> String {
        match self {
            Point::Size(text) => text.clone(),
            Point::Run { corner, at } => {
                let mut label = corner.clone();
                for (name, value) in at {
                    let value = match value {
                        toml::Value::Float(value) => format!("{value:?}"),
                        toml::Value::String(value) => value.clone(),
                        value => value.to_string(),
                    };
                    write!(label, " {name}={value}").unwrap();
                }
                label
            }
        }
    }

    /// Whether signoff's `where` (without its sample) names this point.
    fn named_by(&self, place: &str) -> bool {
        match self {
            Point::Size(text) => place == text,
            Point::Run { corner, at } => {
                let mut words = place.split(' ');
                if words.next() != Some(corner.as_str()) {
                    return false;
                }
                let words: Vec<&str> = words.collect();
                words.len() == at.len()
                    && at.iter().all(|(name, value)| words.iter().any(|word| word.split_once('=').is_some_and(|(key, text)| key == name && same_value(value, text))))
            }
        }
    }
}

fn same_value(value: &toml::Value, text: &str) -> bool {
    match value {
        toml::Value::Float(value) => text.parse::<f64>() == Ok(*value),
        toml::Value::Integer(value) => text.parse::<f64>() == Ok(*value as f64),
        toml::Value::String(value) => text == value,
        value => text == value.to_string(),
    }
}

fn points(config: &Config, row: &Row) -> Result<Vec<Point>, Failure> {
    if config.is_size(row) {
        return Ok(vec![Point::Size(format!("the bounding box of {}", row.source()))]);
    }
    let corners: Vec<&Corner> = if !row.corners.is_empty() {
        row.corners
            .iter()
            .map(|name| config.corners.iter().find(|corner| &corner.name == name).ok_or_else(|| format!("{}: row {}: there is no corner {name}", row.file, row.name)))
            .collect::<Result<_, _>>()?
    } else if row.samples > 0 {
        vec![config.corners.iter().find(|corner| corner.typical).unwrap_or(&config.corners[0])]
    } else {
        config.corners.iter().collect()
    };
    let mut at = row.at.clone();
    at.sort_by(|a, b| a.0.cmp(&b.0));
    let mut combinations: Vec<Vec<(String, toml::Value)>> = vec![vec![]];
    for (name, values) in &at {
        combinations = combinations
            .iter()
            .flat_map(|done| values.iter().map(move |value| [done.clone(), vec![(name.clone(), value.clone())]].concat()))
            .collect();
    }
    Ok(corners
        .iter()
        .flat_map(|corner| combinations.iter().map(|at| Point::Run { corner: corner.name.clone(), at: at.clone() }))
        .collect())
}

/// The first of these values with the least margin, as signoff picks its Worst (no limit: the first).
pub fn worst(row: &Row, values: &[f64]) -> Option<usize> {
    let margins: Vec<f64> = values.iter().map(|&value| row.margin(value).unwrap_or(0.0)).collect();
    (0..values.len()).reduce(|best, index| if margins[index] < margins[best] { index } else { best })
}

// SIGNOFF RUN

#[derive(Clone, Debug)]
pub struct Value {
    pub place: String,
    pub sample: Option<u64>,
    pub value: f64,
    pub netlist: String,
    line: usize,
}

#[derive(Clone, Debug)]
pub struct TableLine {
    pub limit: String,
    pub unit: String,
    pub worst_place: String,
    pub status: String,
}

#[derive(Clone, Debug)]
pub struct Run {
    pub folder: String,
    pub version: String,
    pub verdict: String,
    pub hashes: Vec<(String, String)>,
    pub values: Vec<(String, Value)>,
    pub table: Vec<(String, TableLine)>,
}

/// One line of signoff's values.csv, as written.
#[derive(Clone, Debug, PartialEq)]
pub struct CsvValue {
    pub row: String,
    pub place: String,
    pub value: f64,
    pub unit: String,
    pub netlist: String,
    pub line: usize,
}

/// Reads signoff's values.csv: its header, then five fields a line with a finite value.
pub fn read_values_csv(path: &Path) -> Result<Vec<CsvValue>, Failure> {
    let csv = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut lines = csv.lines();
    if lines.next() != Some(VALUES_HEADER) {
        return Err(format!("{}: line 1 is not the header {VALUES_HEADER}", path.display()).into());
    }
    let mut values = Vec::new();
    for (index, line) in lines.enumerate() {
        let number = index + 2;
        let at = |reason: String| format!("{}: line {number}: {reason}", path.display());
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != 5 {
            return Err(at(format!("{} fields, not 5", fields.len())).into());
        }
        let value: f64 = fields[2].parse().map_err(|_| at(format!("'{}' is not a number", fields[2])))?;
        if !value.is_finite() {
            return Err(at(format!("'{}' is not a finite number", fields[2])).into());
        }
        values.push(CsvValue { row: fields[0].into(), place: fields[1].into(), value, unit: fields[3].into(), netlist: fields[4].into(), line: number });
    }
    Ok(values)
}

/// Splits a markdown table line on the bars that table.md does not escape.
fn table_cells(line: &str) -> Option<Vec<String>> {
    let inner = line.strip_prefix('|')?.strip_suffix('|')?;
    let mut cells = vec![String::new()];
    let mut chars = inner.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            '\\' if chars.peek() == Some(&'|') => {
                chars.next();
                cells.last_mut()?.push('|');
            }
            '|' => cells.push(String::new()),
            _ => cells.last_mut()?.push(c),
        }
    }
    Some(cells.into_iter().map(|cell| cell.trim().to_string()).collect())
}

/// Reads report.json, spec/values.csv and spec/table.md of a signoff run folder. Fails unless the run
/// is of this configuration and judged the schematic netlists that are at `root` now.
pub fn read_run(folder: &Path, root: &Path, config: &Config) -> Result<Run, Failure> {
    let report_path = folder.join("report.json");
    let report = std::fs::read_to_string(&report_path).map_err(|e| format!("{}: {e} (run `signoff run {}` first)", report_path.display(), config.path))?;
    let json: serde_json::Value = serde_json::from_str(&report).map_err(|e| format!("{}: {e}", report_path.display()))?;
    let field = |key: &str| json.get(key).and_then(|v| v.as_str()).map(str::to_string).ok_or_else(|| format!("{}: no '{key}'", report_path.display()));
    let (version, verdict, name) = (field("version")?, field("verdict")?, field("name")?);
    if name != config.name {
        return Err(format!("{}: a run of {name}, not of {}", report_path.display(), config.name).into());
    }
    if json.pointer("/checks/spec/status").and_then(|status| status.as_str()).is_none() {
        return Err(format!("{}: no checks.spec (the run left out the specification table)", report_path.display()).into());
    }

    // judged netlists
    let mut hashes = Vec::new();
    for netlist in &config.netlists {
        let judged = json.pointer("/inputs").and_then(|inputs| inputs.get(netlist)).and_then(|hash| hash.as_str());
        let judged = judged.ok_or_else(|| format!("{}: the run names no input {netlist}", report_path.display()))?;
        let now = sha256_hex(&root.join(netlist))?;
        if judged != now {
            return Err(format!("{}: the run judged another {netlist} (sha256 {judged}, now {now}); run signoff again", report_path.display()).into());
        }
        hashes.push((netlist.clone(), now));
    }

    // values
    let csv_path = folder.join("spec/values.csv");
    let mut values = Vec::new();
    for read in read_values_csv(&csv_path)? {
        let number = read.line;
        let at = |reason: String| format!("{}: line {number}: {reason}", csv_path.display());
        if !["layout", "schematic"].contains(&read.netlist.as_str()) {
            return Err(at(format!("netlist '{}' is neither layout nor schematic", read.netlist)).into());
        }
        let row = config.rows.iter().find(|row| row.name == read.row).ok_or_else(|| at(format!("row {} is not in {}", read.row, config.path)))?;
        if read.unit != row.unit {
            return Err(at(format!("unit '{}', while {} gives row {} in '{}'", read.unit, row.file, row.name, row.unit)).into());
        }
        let (place, sample) = match read.place.rsplit_once(" sample ") {
            Some((place, sample)) => (place, Some(sample.parse::<u64>().map_err(|_| at(format!("'{}' is not a sample number", sample)))?)),
            None => (read.place.as_str(), None),
        };
        let value = Value { place: place.to_string(), sample, value: read.value, netlist: read.netlist.clone(), line: number };
        values.push((row.name.clone(), value));
    }

    // signoff's table
    let table_path = folder.join("spec/table.md");
    let text = std::fs::read_to_string(&table_path).map_err(|e| format!("{}: {e}", table_path.display()))?;
    let mut lines = text.lines();
    if lines.next() != Some(TABLE_HEADER) || lines.next().is_none_or(|rule| !rule.replace(['|', '-'], "").is_empty()) {
        return Err(format!("{}: lines 1 and 2 are not signoff's table header", table_path.display()).into());
    }
    let mut table: Vec<(String, TableLine)> = Vec::new();
    for (index, line) in lines.enumerate() {
        let cells = table_cells(line).filter(|cells| cells.len() == 8).ok_or_else(|| format!("{}: line {} is not a row of 8 cells", table_path.display(), index + 3))?;
        if table.iter().any(|(key, _)| key == &cells[0]) {
            return Err(format!("{}: two lines for '{}'", table_path.display(), cells[0]).into());
        }
        let line = TableLine { limit: cells[1].clone(), unit: cells[3].clone(), worst_place: cells[4].clone(), status: cells[7].clone() };
        table.push((cells[0].clone(), line));
    }
    let known: BTreeSet<&str> = config.rows.iter().map(Row::table_key).collect();
    if let Some((key, _)) = table.iter().find(|(key, _)| !known.contains(key.as_str())) {
        return Err(format!("{}: '{key}' is no row of {}", table_path.display(), config.path).into());
    }
    Ok(Run { folder: folder.display().to_string(), version, verdict, hashes, values, table })
}

// TABLE

/// One line of the datasheet: a point of a row (or its least or greatest sample).
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub place: String,
    pub value: String,
    pub margin: Option<f64>,
    pub worst: bool,
    pub netlist: String,
    pub range: bool, // several values at one point: least to greatest
}

/// Compares table.md's limit words with the configuration's limits, as numbers.
fn same_limits(words: &str, row: &Row) -> bool {
    let mut min = None;
    let mut max = None;
    if words != "no limit" {
        for part in words.split(", ") {
            let (slot, number) = match (part.strip_prefix("at least "), part.strip_prefix("at most ")) {
                (Some(number), _) => (&mut min, number),
                (_, Some(number)) => (&mut max, number),
                _ => return false,
            };
            let Ok(number) = number.parse::<f64>() else { return false };
            *slot = Some(number);
        }
    }
    let close = |a: Option<f64>, b: Option<f64>| match (a, b) {
        (None, None) => true,
        (Some(a), Some(b)) => (a - b).abs() <= 1e-6 * a.abs().max(b.abs()),
        _ => false,
    };
    close(min, row.min) && close(max, row.max)
}

/// A row's lines in the order of its points. Fails where the run and the configuration disagree.
pub fn row_lines(config: &Config, run: &Run, row: &Row) -> Result<Vec<Line>, Failure> {
    let (_, table) = run.table.iter().find(|(key, _)| key == row.table_key()).ok_or_else(|| format!("{}/spec/table.md: row {} ({}) has no line", run.folder, row.name, row.table_key()))?;
    let what = format!("{}/spec/table.md: row {}", run.folder, row.name);
    if table.unit != row.unit || !same_limits(&table.limit, row) {
        return Err(format!("{what}: '{}' in '{}', while {} gives '{}' in '{}'", table.limit, table.unit, row.file, row.limit(), row.unit).into());
    }
    let values: Vec<&Value> = run.values.iter().filter(|(name, _)| name == &row.name).map(|(_, value)| value).collect();
    let points = points(config, row)?;

    // not measured
    if values.is_empty() {
        if !table.status.starts_with("not measured") {
            return Err(format!("{what}: '{}', and values.csv has no value", table.status).into());
        }
        return Ok(points.iter().map(|point| Line { place: point.label(), value: table.status.clone(), margin: None, worst: false, netlist: String::new(), range: false }).collect());
    }
    if table.status.starts_with("not measured") {
        return Err(format!("{what}: '{}', and values.csv has values", table.status).into());
    }

    // values against points
    let csv = format!("{}/spec/values.csv", run.folder);
    let mut at_point: Vec<Vec<usize>> = vec![vec![]; points.len()];
    for (index, value) in values.iter().enumerate() {
        let place = || format!("{}{}", value.place, value.sample.map_or(String::new(), |sample| format!(" sample {sample}")));
        let point = points.iter().position(|point| point.named_by(&value.place)).ok_or_else(|| format!("{csv}: line {}: '{}' is no point of row {}", value.line, place(), row.name))?;
        if value.sample.is_some() != (row.samples > 0) {
            return Err(format!("{csv}: line {}: '{}', while row {} has {} samples", value.line, place(), row.name, row.samples).into());
        }
        at_point[point].push(index);
    }
    for (point, found) in points.iter().zip(&at_point) {
        if found.is_empty() {
            return Err(format!("{csv}: row {} has no value at {}", row.name, point.label()).into());
        }
        let samples: BTreeSet<u64> = found.iter().filter_map(|&index| values[index].sample).collect();
        if row.samples > 0 && samples.len() != row.samples {
            return Err(format!("{csv}: row {} has {} of its {} samples at {}", row.name, samples.len(), row.samples, point.label()).into());
        }
    }
    let netlists: BTreeSet<&str> = values.iter().map(|value| value.netlist.as_str()).collect();
    if netlists.len() > 1 {
        return Err(format!("{csv}: row {} was judged on both the layout and the schematic", row.name).into());
    }

    // worst, as in signoff's table
    let numbers: Vec<f64> = values.iter().map(|value| value.value).collect();
    let worst_index = worst(row, &numbers).expect("values");
    let worst_value = values[worst_index];
    let worst_place = format!("{}{}", worst_value.place, worst_value.sample.map_or(String::new(), |sample| format!(" sample {sample}")));
    if worst_place != table.worst_place {
        return Err(format!("{what}: Worst at '{}', while the least margin in values.csv is at '{worst_place}'", table.worst_place).into());
    }

    // lines
    let mut lines = Vec::new();
    for found in &at_point {
        let first = values[found[0]];
        let least = found.iter().copied().reduce(|a, b| if numbers[b] < numbers[a] { b } else { a }).expect("values");
        let greatest = found.iter().copied().reduce(|a, b| if numbers[b] > numbers[a] { b } else { a }).expect("values");
        if row.samples > 0 {
            let ends: Vec<(usize, &str)> = if least == greatest { vec![(least, "")] } else { vec![(least, " (least)"), (greatest, " (greatest)")] };
            for (index, word) in ends {
                let value = values[index];
                lines.push(Line {
                    place: format!("{} sample {}{word}", value.place, value.sample.expect("sampled")),
                    value: significant(value.value, 5),
                    margin: row.margin(value.value),
                    worst: index == worst_index && row.has_limit(),
                    range: false,
                    netlist: value.netlist.clone(),
                });
            }
        } else {
            let range = numbers[least] != numbers[greatest];
            let value = if !range {
                significant(numbers[least], 5)
            } else {
                format!("{} to {}", significant(numbers[least], 5), significant(numbers[greatest], 5))
            };
            let margin = found.iter().filter_map(|&index| row.margin(numbers[index])).reduce(f64::min);
            let worst = found.contains(&worst_index) && margin.is_some();
            lines.push(Line { place: first.place.clone(), value, margin, worst, netlist: first.netlist.clone(), range });
        }
    }
    if !lines.iter().any(|line| line.worst) && row.has_limit() {
        return Err(format!("{what}: the least margin at {worst_place} is on no line").into());
    }
    Ok(lines)
}

/// `digits` significant digits, no trailing zeros, positional from 1e-4 up to 1e9
pub fn significant(value: f64, digits: usize) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let exponent = value.abs().log10().floor() as i32;
    let strip = |text: String| if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text };
    if !(-4..9).contains(&exponent) {
        let text = format!("{value:.*e}", digits - 1);
        let (mantissa, power) = text.split_once('e').expect("exponent form");
        return format!("{}e{power}", strip(mantissa.to_string()));
    }
    let decimals = (digits as i32 - 1 - exponent).max(0) as usize;
    strip(format!("{value:.decimals$}"))
}

// DOCUMENT

fn escape(text: &str) -> String {
    text.replace('|', r"\|")
}

/// The datasheet's text.
pub fn markdown(config: &Config, run: &Run, command: &str) -> Result<String, Failure> {
    let mut tables = Vec::new();
    for row in &config.rows {
        tables.push((row, row_lines(config, run, row)?));
    }
    let mut d = String::new();
    writeln!(d, "# Ramp generator: datasheet\n")?;
    let judged: Vec<String> = run.hashes.iter().map(|(netlist, hash)| format!("{netlist} (sha256 {hash})")).collect();
    writeln!(d, "Generated by `{command}` from the signoff run in {}", run.folder)?;
    writeln!(d, "(signoff {}, verdict {}). Do not edit. That run judged", run.version, run.verdict)?;
    writeln!(d, "{}.\n", judged.join(" and\n"))?;
    writeln!(d, "{DESIGN}\n")?;

    writeln!(d, "| row | about | where | value | limit | margin | unit | judged on |")?;
    writeln!(d, "|---|---|---|---|---|---|---|---|")?;
    for (row, lines) in &tables {
        for (index, line) in lines.iter().enumerate() {
            let (name, about) = if index == 0 {
                (format!("{}{}", row.name, if row.stretch { " (stretch)" } else { "" }), escape(&row.about))
            } else {
                (String::new(), String::new())
            };
            let margin = match line.margin {
                Some(margin) if line.worst => format!("**{}**", significant(margin, 4)),
                Some(margin) => significant(margin, 4),
                None => String::new(),
            };
            writeln!(d, "| {name} | {about} | {} | {} | {} | {margin} | {} | {} |", line.place, line.value, row.limit(), row.unit, line.netlist)?;
        }
    }

    writeln!(d, "\n## Notes\n")?;
    writeln!(d, "- The margin is value - min against a lower limit and max - value against an upper one, the lesser")?;
    writeln!(d, "  of the two where a row has both. A negative margin is a miss. Each row's least margin is in bold,")?;
    writeln!(d, "  and it is the value by which signoff judges the row.")?;
    writeln!(d, "- \"layout\" marks a value simulated on the netlist extracted from the cell's layout, and \"schematic\"")?;
    writeln!(d, "  one simulated on the cell's own SPICE netlist, which signoff judges until the cell is laid out.")?;
    for row in config.rows.iter().filter(|row| row.samples > 0) {
        writeln!(d, "- {} gives the least and the greatest of its {} mismatch samples, with their sample numbers.", row.name, row.samples)?;
    }
    let repeated: Vec<&str> = tables.iter().filter(|(_, lines)| lines.iter().any(|line| line.range)).map(|(row, _)| row.name.as_str()).collect();
    if !repeated.is_empty() {
        writeln!(d, "- The bench prints {} more than once a run, so its value is a range and its margin", repeated.join(" and "))?;
        writeln!(d, "  is that of the nearer end.")?;
    }
    writeln!(d, "- \"not measured\" is signoff's status of a row that has no value yet. Stretch rows are printed and")?;
    writeln!(d, "  gate nothing.")?;
    if let Some(first_own) = config.rows.iter().skip(1).find(|row| row.file == config.path) {
        writeln!(d, "- The rows from {} on are the project's own, from {}.", first_own.name, config.path)?;
        writeln!(d, "  The rows above them are the specification's, from {}.", config.rows[0].file)?;
    }
    Ok(d)
}

/// The layout's parts from `azuslope build`'s own drawing of `spec`, held to the area that the run
/// measured on the GDS.
fn area_section(spec: &Path, run: &Run) -> Result<String, Failure> {
    let loaded = crate::spec::Spec::load(spec)?;
    let ota = crate::sizing::ota::size(&loaded)?;
    let tables = crate::sizing::ota::tables_for(&loaded)?;
    let ramp = crate::sizing::rampgen::size(&loaded, &tables)?;
    let block = crate::layout::rampgen::draw(&ota.params, &ramp.params)?;
    let drawn = block.drawn.area_um2();
    let measured = run.values.iter().find(|(row, _)| row == "area").map(|(_, v)| v.value).ok_or("the run has no area row")?;
    if (drawn - measured).abs() > 1.0 {
        return Err(format!("the layout drawn from {} is {drawn:.1} um2, the run measured {measured:.1} um2: the run is of another layout", spec.display()).into());
    }
    let mut d = String::new();
    writeln!(d, "## Area
")?;
    writeln!(d, "rampgen is {:.2} x {:.2} um, {drawn:.1} um2 (the run's area row: {measured:.1} um2). Each part's box, from", block.drawn.width_um(), block.drawn.height_um())?;
    writeln!(d, "the layout generator:
")?;
    writeln!(d, "| part | um2 | share |")?;
    writeln!(d, "|---|---|---|")?;
    let mut parts = 0.0;
    for part in &block.parts {
        let a = part.rect.width() as f64 * part.rect.height() as f64 / 1e6;
        parts += a;
        writeln!(d, "| {} | {a:.1} | {:.1} % |", part.name, 100.0 * a / drawn)?;
    }
    writeln!(d, "| between the parts | {:.1} | {:.1} % |", drawn - parts, 100.0 * (drawn - parts) / drawn)?;
    Ok(d)
}

/// LU.b and the wide-line spacing of every cell, from the report of `make rules`.
pub fn rules_section(path: &Path) -> Result<String, Failure> {
    let report = crate::rules::read(path)?;
    let mut d = String::new();
    writeln!(d, "## Layout rules
")?;
    writeln!(d, "LU.b is the largest distance from N+ Activ outside NWell to a contacted substrate tie. The spacing")?;
    writeln!(d, "rules give the least space beside a line wider than the rule's width over a run above its length.")?;
    writeln!(d, "The figures are from rules/measure.py (`make rules`, {}) on", path.display())?;
    let files: Vec<String> = report.cells.iter().map(|cell| format!("{} (sha256 {})", cell.file, cell.sha256)).collect();
    writeln!(d, "{}.", files.join(" and "))?;
    writeln!(d, "A rule with no line of its class in a cell, or none within the script's reach, shows its text.
")?;
    writeln!(d, "| cell | rule | figure (um) | at (um) | limit (um) | margin (um) |")?;
    writeln!(d, "|---|---|---|---|---|---|")?;
    for figure in &report.figures {
        let limit = format!("{} {:.3}", if figure.max { "at most" } else { "at least" }, figure.limit);
        let (value, at, margin) = match (figure.value, figure.at) {
            (Some(value), Some((x, y))) => (format!("{value:.3}"), format!("{x:.3}, {y:.3}"), figure.margin.map_or(String::new(), |m| format!("{m:.3}"))),
            _ => {
                let text = figure.text.split("; ").next().unwrap_or("");
                (escape(text), String::new(), figure.margin.map_or(String::new(), |m| format!("above {m:.3}")))
            }
        };
        writeln!(d, "| {} | {} | {value} | {at} | {limit} | {margin} |", figure.cell, figure.rule)?;
    }
    Ok(d)
}

/// Reads the configuration at `config` and the run in `run`, and writes the datasheet to `out`,
/// its pictures beside it.
pub fn write(config: &Path, out: &Path, run: &Path, spec: &Path, rules: &Path) -> Result<(), Failure> {
    let root = Path::new(".");
    let config_path = config.to_string_lossy().into_owned();
    let loaded = load_config(root, &config_path)?;
    let read = read_run(run, root, &loaded)?;
    let command = format!("azuslope datasheet {config_path}");
    let mut text = markdown(&loaded, &read, &command)?;

    let supply: Vec<String> = read.values.iter().filter(|(row, _)| row == "supply_current").map(|(_, v)| format!("{} {} uA", v.place, significant(v.value, 4))).collect();
    writeln!(text, "\n## Supply current\n")?;
    writeln!(text, "The mean supply current over one period, IBIAS included (row supply_current): {}.\n", supply.join(", "))?;
    text.push_str(&area_section(spec, &read)?);
    writeln!(text)?;
    text.push_str(&rules_section(rules)?);

    let folder = out.parent().unwrap_or(Path::new("."));
    let stem = out.file_stem().map_or("datasheet".into(), |s| s.to_string_lossy().into_owned());
    let note = format!("generated by `{command}` from the signoff run in {}; do not edit", read.folder);
    writeln!(text, "\n## Pictures\n")?;
    for figure in crate::figures::draw(run, folder, &stem, &note)? {
        writeln!(text, "![{}]({})\n", figure.caption, figure.file)?;
        writeln!(text, "{}\n", figure.caption)?;
    }
    std::fs::write(out, text).map_err(|e| format!("{}: {e}", out.display()))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    // The case in tests/cases/datasheet: three corners, limits.toml as the specification and
    // config.toml adding input_cm. Margins by hand (min: value - min; max: max - value; both: lesser):
    //   gain >= 60 dB      tt 61.5 -> 1.5, ss_lo 60.5 -> 0.5, ff_hi 59.9 -> -0.1 (just past, worst last)
    //   offset 0.4..0.6    tt 0.45 -> min(0.05, 0.15) = 0.05 (min nearer)
    //                      ss_lo 0.395 -> min(-0.005, 0.205) = -0.005 (just past min, worst in the middle)
    //                      ff_hi 0.58 -> min(0.18, 0.02) = 0.02 (max nearer)
    //   offset_mc          samples 0.51, 0.47, 0.55, 0.49: least 0.47 (sample 2) -> 0.07,
    //                      greatest 0.55 (sample 3) -> 0.05, the worst
    //   area, seir         no value: "not measured" and "not measured (stretch)"
    //   current <= 100 uA  tt 100.2 -> -0.2 (just past max, worst first), ss_lo 80 -> 20, ff_hi 99.5 -> 0.5
    //   input_cm 0.25..1.55, two values a point, at tt and ff_hi only:
    //                      tt bias=0.9 0.3, 1.2 -> min(0.05, 0.35) = 0.05
    //                      tt bias=1.1 0.6, 1.52 -> min(0.35, 0.03) = 0.03
    //                      ff_hi bias=0.9 0.29, 1.1 -> min(0.04, 0.45) = 0.04
    //                      ff_hi bias=1.1 0.62, 1.552 -> min(0.37, -0.002) = -0.002 (just past max, worst)
    fn case() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/datasheet")
    }

    fn generate(root: &Path) -> Result<String, Failure> {
        let config = load_config(root, "config.toml")?;
        let run = read_run(&root.join("run"), root, &config)?;
        markdown(&config, &run, "azuslope datasheet config.toml")
    }

    /// A copy of the case in a folder of its own, for a test to break.
    fn copy(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("azuslope-datasheet-{}", std::process::id())).join(name);
        let _ = std::fs::remove_dir_all(&folder);
        for file in ["limits.toml", "config.toml", "cells/amp.spice", "run/report.json", "run/spec/values.csv", "run/spec/table.md"] {
            std::fs::create_dir_all(folder.join(file).parent().unwrap()).unwrap();
            std::fs::copy(case().join(file), folder.join(file)).unwrap();
        }
        folder
    }

    fn edit(folder: &Path, file: &str, from: &str, to: &str) {
        let text = std::fs::read_to_string(folder.join(file)).unwrap();
        assert!(text.contains(from), "{file} holds no '{from}'");
        std::fs::write(folder.join(file), text.replacen(from, to, 1)).unwrap();
    }

    fn failure(folder: &Path) -> String {
        generate(folder).expect_err("the broken case must fail").to_string()
    }

    #[test]
    fn rules_section_gives_each_figure_with_its_place_and_margin() {
        let folder = std::env::temp_dir().join(format!("azuslope-datasheet-rules-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let gds = folder.join("amp.gds");
        std::fs::write(&gds, b"drawn").unwrap();
        let mut text = format!("amp.file = {}\namp.sha256 = {}\n", gds.display(), sha256_hex(&gds).unwrap());
        text.push_str("amp.LU.b = 4.705 um at (4.380, 5.545); limit 20.000 um max; margin 15.295 um\n");
        text.push_str("amp.M1.e = 0.225 um at (0.612, 2.000); limit 0.220 um min; margin 0.005 um\n");
        for spacing in crate::tech::script::spacings().iter().skip(1) {
            text.push_str(&format!("amp.{} = none: no line of the class; limit 0.600 um min\n", spacing.rule));
        }
        text.push_str("rules = PASS: 1 cells in 1 files, every figure within its rule\n");
        std::fs::write(folder.join("rules.txt"), text).unwrap();
        let section = rules_section(&folder.join("rules.txt")).unwrap();
        assert!(section.contains("| amp | LU.b | 4.705 | 4.380, 5.545 | at most 20.000 | 15.295 |"), "{section}");
        assert!(section.contains("| amp | M1.e | 0.225 | 0.612, 2.000 | at least 0.220 | 0.005 |"), "{section}");
        assert!(section.contains("| amp | TM2.bR | none: no line of the class |  | at least 0.600 |  |"), "{section}");
    }

    #[test]
    fn hand_made_case_gives_every_point_with_its_margin() {
        let text = generate(&case()).unwrap();
        let lines: Vec<&str> = text.lines().filter(|line| line.starts_with("| ")).skip(1).collect();
        let expected = [
            "| gain | open-loop DC gain | tt | 61.5 | at least 60 | 1.5 | dB | layout |",
            "|  |  | ss_lo | 60.5 | at least 60 | 0.5 | dB | layout |",
            "|  |  | ff_hi | 59.9 | at least 60 | **-0.1** | dB | layout |",
            r"| offset | \|ramp 1 - ramp 2\| over the window | tt | 0.45 | at least 0.4, at most 0.6 | 0.05 | % FS | schematic |",
            "|  |  | ss_lo | 0.395 | at least 0.4, at most 0.6 | **-0.005** | % FS | schematic |",
            "|  |  | ff_hi | 0.58 | at least 0.4, at most 0.6 | 0.02 | % FS | schematic |",
            "| offset_mc | the offset row over 4 mismatch samples | tt sample 2 (least) | 0.47 | at least 0.4, at most 0.6 | 0.07 | % FS | schematic |",
            "|  |  | tt sample 3 (greatest) | 0.55 | at least 0.4, at most 0.6 | **0.05** | % FS | schematic |",
            "| area | bounding box of amp | the bounding box of amp | not measured | at most 1000 |  | um2 |  |",
            "| current (stretch) | mean supply current | tt | 100.2 | at most 100 | **-0.2** | uA | schematic |",
            "|  |  | ss_lo | 80 | at most 100 | 20 | uA | schematic |",
            "|  |  | ff_hi | 99.5 | at most 100 | 0.5 | uA | schematic |",
            "| seir (stretch) | SEIR error | tt | not measured (stretch) | at most 0.7 |  | LSB |  |",
            "|  |  | ss_lo | not measured (stretch) | at most 0.7 |  | LSB |  |",
            "|  |  | ff_hi | not measured (stretch) | at most 0.7 |  | LSB |  |",
            "| input_cm | least and greatest input common mode | tt bias=0.9 | 0.3 to 1.2 | at least 0.25, at most 1.55 | 0.05 | V | schematic |",
            "|  |  | tt bias=1.1 | 0.6 to 1.52 | at least 0.25, at most 1.55 | 0.03 | V | schematic |",
            "|  |  | ff_hi bias=0.9 | 0.29 to 1.1 | at least 0.25, at most 1.55 | 0.04 | V | schematic |",
            "|  |  | ff_hi bias=1.1 | 0.62 to 1.552 | at least 0.25, at most 1.55 | **-0.002** | V | schematic |",
        ];
        assert_eq!(lines, expected, "{text}");
        assert!(text.contains("(signoff 1.6c, verdict FAIL)"), "{text}");
        assert!(text.contains("cells/amp.spice (sha256 faca9dd3e1a8f4397918aea128d7a7e0d52142aea70d5aecfb328853490c69a4)"), "{text}");
        assert!(text.contains("The rows from input_cm on are the project's own, from config.toml."), "{text}");
    }

    #[test]
    fn margin_takes_the_nearer_limit_and_goes_negative_past_it() {
        let config = load_config(&case(), "config.toml").unwrap();
        let offset = config.rows.iter().find(|row| row.name == "offset").unwrap();
        assert!((offset.margin(0.45).unwrap() - 0.05).abs() < 1e-12);
        assert!((offset.margin(0.58).unwrap() - 0.02).abs() < 1e-12);
        assert!((offset.margin(0.399).unwrap() + 0.001).abs() < 1e-12);
        assert!((offset.margin(0.601).unwrap() + 0.001).abs() < 1e-12);
        let gain = config.rows.iter().find(|row| row.name == "gain").unwrap();
        assert!((gain.margin(59.99).unwrap() + 0.01).abs() < 1e-9);
        assert_eq!(offset.limit(), "at least 0.4, at most 0.6");
    }

    #[test]
    fn worst_is_the_least_margin_in_either_order() {
        let config = load_config(&case(), "config.toml").unwrap();
        let row = |name: &str| config.rows.iter().find(|row| row.name == name).unwrap().clone();
        assert_eq!(worst(&row("gain"), &[61.0, 60.2]), Some(1));
        assert_eq!(worst(&row("gain"), &[60.2, 61.0]), Some(0));
        assert_eq!(worst(&row("current"), &[99.0, 90.0]), Some(0));
        assert_eq!(worst(&row("current"), &[90.0, 99.0]), Some(1));
        // both limits: 0.43 is 0.03 above min, 0.58 is 0.02 below max
        assert_eq!(worst(&row("offset"), &[0.43, 0.58]), Some(1));
        assert_eq!(worst(&row("offset"), &[0.58, 0.43]), Some(0));
        assert_eq!(worst(&row("offset"), &[]), None);
    }

    #[test]
    fn worst_moves_with_the_values_across_corners() {
        let folder = copy("swapped");
        edit(&folder, "run/spec/values.csv", "gain,tt,61.5", "gain,tt,59.9");
        edit(&folder, "run/spec/values.csv", "gain,ff_hi,59.9", "gain,ff_hi,61.5");
        edit(&folder, "run/spec/table.md", "| 59.9 | dB | ff_hi |", "| 59.9 | dB | tt |");
        let text = generate(&folder).unwrap();
        assert!(text.contains("| gain | open-loop DC gain | tt | 59.9 | at least 60 | **-0.1** | dB | layout |"), "{text}");
        assert!(text.contains("|  |  | ff_hi | 61.5 | at least 60 | 1.5 | dB | layout |"), "{text}");
    }

    #[test]
    fn missing_report_fails() {
        let folder = copy("no_report");
        std::fs::remove_file(folder.join("run/report.json")).unwrap();
        assert!(failure(&folder).contains("report.json"));
    }

    #[test]
    fn missing_values_fail() {
        let folder = copy("no_values");
        std::fs::remove_file(folder.join("run/spec/values.csv")).unwrap();
        assert!(failure(&folder).contains("values.csv"));
    }

    #[test]
    fn missing_table_fails() {
        let folder = copy("no_table");
        std::fs::remove_file(folder.join("run/spec/table.md")).unwrap();
        assert!(failure(&folder).contains("table.md"));
    }

    #[test]
    fn garbled_number_fails() {
        let folder = copy("garbled_number");
        edit(&folder, "run/spec/values.csv", "offset,ss_lo,0.395", "offset,ss_lo,0.3.95");
        let error = failure(&folder);
        assert!(error.contains("line 6: '0.3.95' is not a number"), "{error}");
        let folder = copy("nan");
        edit(&folder, "run/spec/values.csv", "gain,tt,61.5", "gain,tt,NaN");
        assert!(failure(&folder).contains("not a finite number"));
    }

    #[test]
    fn row_without_a_table_line_fails() {
        let folder = copy("no_table_line");
        edit(&folder, "run/spec/table.md", "| mean supply current | at most 100 | 100.2 | uA | tt | 80 | 100.2 | missed on the schematic (stretch) |\n", "");
        let error = failure(&folder);
        assert!(error.contains("row current (mean supply current) has no line"), "{error}");
    }

    #[test]
    fn values_of_a_row_that_the_configuration_lacks_fail() {
        let folder = copy("unknown_row");
        edit(&folder, "run/spec/values.csv", "gain,tt,61.5,dB,layout\n", "gain,tt,61.5,dB,layout\nbandwidth,tt,12.0,MHz,layout\n");
        let error = failure(&folder);
        assert!(error.contains("row bandwidth is not in config.toml"), "{error}");
    }

    #[test]
    fn a_missing_point_or_sample_fails() {
        let folder = copy("missing_point");
        edit(&folder, "run/spec/values.csv", "current,ss_lo,80.0,uA,schematic\n", "");
        assert!(failure(&folder).contains("row current has no value at ss_lo"));
        let folder = copy("missing_sample");
        edit(&folder, "run/spec/values.csv", "offset_mc,tt sample 4,0.49,% FS,schematic\n", "");
        assert!(failure(&folder).contains("row offset_mc has 3 of its 4 samples at tt"));
        let folder = copy("stray_point");
        edit(&folder, "run/spec/values.csv", "input_cm,tt bias=0.9,0.3", "input_cm,ss_lo bias=0.9,0.3");
        assert!(failure(&folder).contains("'ss_lo bias=0.9' is no point of row input_cm"));
    }

    #[test]
    fn a_run_that_disagrees_with_the_configuration_fails() {
        let folder = copy("other_limit");
        edit(&folder, "run/spec/table.md", "| at least 60 |", "| at least 66 |");
        assert!(failure(&folder).contains("'at least 66' in 'dB'"));
        let folder = copy("other_unit");
        edit(&folder, "run/spec/values.csv", "gain,tt,61.5,dB", "gain,tt,61.5,V");
        assert!(failure(&folder).contains("unit 'V'"));
        let folder = copy("other_worst");
        edit(&folder, "run/spec/table.md", "| V | ff_hi bias=1.1 |", "| V | tt bias=1.1 |");
        assert!(failure(&folder).contains("the least margin in values.csv is at 'ff_hi bias=1.1'"));
        let folder = copy("measured_after_all");
        edit(&folder, "run/spec/values.csv", "current,tt", "seir,tt,0.5,LSB,schematic\ncurrent,tt");
        assert!(failure(&folder).contains("'not measured (stretch)', and values.csv has values"));
        let folder = copy("stray_table_line");
        edit(&folder, "run/spec/table.md", "| SEIR error |", "| SEIR estimate |");
        assert!(failure(&folder).contains("'SEIR estimate' is no row of config.toml"));
    }

    #[test]
    fn a_run_of_another_netlist_or_without_its_spec_check_fails() {
        let folder = copy("stale");
        std::fs::write(folder.join("cells/amp.spice"), ".subckt amp VDD VSS INP INM OUT\nR1 INP OUT 1k\n.ends amp\n").unwrap();
        assert!(failure(&folder).contains("the run judged another cells/amp.spice"));
        let folder = copy("no_spec_check");
        edit(&folder, "run/report.json", r#""spec": {"status": "fail", "items": []}"#, r#""lvs": {"status": "pass"}"#);
        assert!(failure(&folder).contains("no checks.spec"));
        let folder = copy("no_verdict");
        edit(&folder, "run/report.json", r#""verdict": "FAIL","#, "");
        assert!(failure(&folder).contains("no 'verdict'"));
        let folder = copy("garbled_report");
        std::fs::write(folder.join("run/report.json"), "{\"version\": ").unwrap();
        assert!(failure(&folder).contains("report.json"));
    }

    #[test]
    fn significant_digits_without_trailing_zeros() {
        assert_eq!(significant(0.07032321, 5), "0.070323");
        assert_eq!(significant(30000.0, 7), "30000");
        assert_eq!(significant(-0.0050000000000000044, 4), "-0.005");
        assert_eq!(significant(1.0998, 4), "1.1");
        assert_eq!(significant(4.5e-6, 3), "4.5e-6");
        assert_eq!(significant(0.0, 4), "0");
    }
}
