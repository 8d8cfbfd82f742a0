use super::config::{points, Config, Point, Row};
use crate::digest::sha256_hex;
use std::collections::BTreeSet;
use std::error::Error;
use std::path::Path;

type Failure = Box<dyn Error>;

const TABLE_HEADER: &str = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |";
const VALUES_HEADER: &str = "row,where,value,unit,netlist";

#[derive(Clone, Debug)]
pub struct Value {
    pub place: String,
    pub sample: Option<u64>,
    pub value: f64,
    pub netlist: String,
    pub line: usize,
}

impl Value {
    /// The place as values.csv gives it, with the sample.
    pub fn label(&self) -> String {
        match self.sample {
            Some(sample) => format!("{} sample {sample}", self.place),
            None => self.place.clone(),
        }
    }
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

    let values = read_values(&folder.join("spec/values.csv"), config)?;
    let table = read_table(&folder.join("spec/table.md"), config)?;
    Ok(Run { folder: folder.display().to_string(), version, verdict, hashes, values, table })
}

/// Reads a run's spec/values.csv: each value with its row, which must be a row of `config` in its unit.
pub fn read_values(csv_path: &Path, config: &Config) -> Result<Vec<(String, Value)>, Failure> {
    let mut values = Vec::new();
    for read in read_values_csv(csv_path)? {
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
    Ok(values)
}

/// Reads a run's spec/table.md: a line per row that the run judged, each a row of `config`.
pub fn read_table(table_path: &Path, config: &Config) -> Result<Vec<(String, TableLine)>, Failure> {
    let text = std::fs::read_to_string(table_path).map_err(|e| format!("{}: {e}", table_path.display()))?;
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
    Ok(table)
}

/// A row's points (only those at `corners` where given) and, for each, the indices of the `values`
/// that lie there. Fails on a value at no point, on a point without a value (naming every such
/// point) and on a sampled point short of its samples.
pub fn values_at_points(config: &Config, row: &Row, values: &[&Value], csv: &str, corners: Option<&[String]>) -> Result<(Vec<Point>, Vec<Vec<usize>>), Failure> {
    let points: Vec<Point> = points(config, row)?.into_iter().filter(|point| corners.is_none_or(|corners| point.corner().is_none_or(|corner| corners.iter().any(|name| name == corner)))).collect();
    let mut at_point: Vec<Vec<usize>> = vec![vec![]; points.len()];
    for (index, value) in values.iter().enumerate() {
        let point = points.iter().position(|point| point.named_by(&value.place)).ok_or_else(|| format!("{csv}: line {}: '{}' is no point of row {}", value.line, value.label(), row.name))?;
        if value.sample.is_some() != (row.samples > 0) {
            return Err(format!("{csv}: line {}: '{}', while row {} has {} samples", value.line, value.label(), row.name, row.samples).into());
        }
        at_point[point].push(index);
    }
    let missing: Vec<String> = points.iter().zip(&at_point).filter(|(_, found)| found.is_empty()).map(|(point, _)| point.label()).collect();
    if !missing.is_empty() {
        return Err(format!("{csv}: row {} has no value at {}", row.name, missing.join(", ")).into());
    }
    for (point, found) in points.iter().zip(&at_point) {
        let samples: BTreeSet<u64> = found.iter().filter_map(|&index| values[index].sample).collect();
        if row.samples > 0 && samples.len() != row.samples {
            return Err(format!("{csv}: row {} has {} of its {} samples at {}", row.name, samples.len(), row.samples, point.label()).into());
        }
    }
    Ok((points, at_point))
}
