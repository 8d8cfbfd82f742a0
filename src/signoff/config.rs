use std::error::Error;
use std::fmt::Write as _;
use std::path::Path;

type Failure = Box<dyn Error>;

const SIZES: [&str; 3] = ["area_um2", "width_um", "height_um"];

#[derive(Clone, Debug)]
pub struct Corner {
    pub name: String,
    pub file: String, // the configuration file that declares it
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
    pub(crate) fn table_key(&self) -> &str {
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
        corners.push(Corner { name: corner, file: file.to_string(), typical });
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
pub enum Point {
    Size(String),
    Run { corner: String, at: Vec<(String, toml::Value)> },
}

impl Point {
    /// The corner of a run (none for a size).
    pub fn corner(&self) -> Option<&str> {
        match self {
            Point::Size(_) => None,
            Point::Run { corner, .. } => Some(corner),
        }
    }

    pub fn label(&self) -> String {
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
    pub fn named_by(&self, place: &str) -> bool {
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

pub fn points(config: &Config, row: &Row) -> Result<Vec<Point>, Failure> {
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

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/datasheet")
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
    fn significant_digits_without_trailing_zeros() {
        assert_eq!(significant(0.07032321, 5), "0.070323");
        assert_eq!(significant(30000.0, 7), "30000");
        assert_eq!(significant(-0.0050000000000000044, 4), "-0.005");
        assert_eq!(significant(1.0998, 4), "1.1");
        assert_eq!(significant(4.5e-6, 3), "4.5e-6");
        assert_eq!(significant(0.0, 4), "0");
    }
}
