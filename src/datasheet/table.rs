use crate::signoff::config::{points, significant, Config, Row};
use crate::signoff::run::{Run, Value};
use std::collections::BTreeSet;
use std::error::Error;

type Failure = Box<dyn Error>;

/// The first of these values with the least margin, as signoff picks its Worst (no limit: the first).
pub fn worst(row: &Row, values: &[f64]) -> Option<usize> {
    let margins: Vec<f64> = values.iter().map(|&value| row.margin(value).unwrap_or(0.0)).collect();
    (0..values.len()).reduce(|best, index| if margins[index] < margins[best] { index } else { best })
}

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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::signoff::config::load_config;
    use std::path::PathBuf;

    fn case() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/datasheet")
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
}
