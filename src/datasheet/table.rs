use crate::signoff::config::{points, significant, Config, Point, Row};
use crate::signoff::run::{values_at_points, Run, Value};
use std::collections::BTreeSet;
use std::error::Error;
use std::fmt::Write as _;

type Failure = Box<dyn Error>;

/// A Markdown table: the header, its rule and a line for each row, every cell as given.
pub fn write_table(d: &mut String, header: &[&str], rows: &[Vec<String>]) -> std::fmt::Result {
    writeln!(d, "| {} |", header.join(" | "))?;
    writeln!(d, "|{}", "---|".repeat(header.len()))?;
    for row in rows {
        writeln!(d, "| {} |", row.join(" | "))?;
    }
    Ok(())
}

/// A value or margin to `digits` significant digits, in bold where it is to stand out.
pub fn number_cell(value: f64, digits: usize, bold: bool) -> String {
    if bold { format!("**{}**", significant(value, digits)) } else { significant(value, digits) }
}

/// Where signoff's table puts a row's Worst: one value of a sampled row (an index into its values),
/// else one point.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Worst {
    Value(usize),
    Point(usize),
}

/// Finds the place that table.md's Where column gives as a row's Worst.
fn signoff_worst(points: &[Point], at_point: &[Vec<usize>], values: &[&Value], worst_place: &str, sampled: bool, what: &str) -> Result<Worst, Failure> {
    if worst_place.is_empty() {
        return Err(format!("{what}: no Worst place, while values.csv has values").into());
    }
    let (place, sample) = match worst_place.rsplit_once(" sample ") {
        Some((place, sample)) => (place, Some(sample.parse::<u64>().map_err(|_| format!("{what}: Worst at '{worst_place}': '{sample}' is not a sample number"))?)),
        None => (worst_place, None),
    };
    let point = points.iter().position(|point| point.named_by(place)).ok_or_else(|| format!("{what}: Worst at '{worst_place}' is no point of the row"))?;
    if sampled != sample.is_some() {
        return Err(format!("{what}: Worst at '{worst_place}' does not name {}", if sampled { "a sample" } else { "a point without samples" }).into());
    }
    if !sampled {
        return Ok(Worst::Point(point));
    }
    let index = at_point[point].iter().copied().find(|&index| values[index].sample == sample).ok_or_else(|| format!("{what}: Worst at '{worst_place}', a sample that values.csv lacks"))?;
    Ok(Worst::Value(index))
}

/// One line of the datasheet: a point of a row, or a sample (the least, the greatest and signoff's Worst).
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

    // not measured
    if values.is_empty() {
        if !table.status.starts_with("not measured") {
            return Err(format!("{what}: '{}', and values.csv has no value", table.status).into());
        }
        return Ok(points(config, row)?.iter().map(|point| Line { place: point.label(), value: table.status.clone(), margin: None, worst: false, netlist: String::new(), range: false }).collect());
    }
    if table.status.starts_with("not measured") {
        return Err(format!("{what}: '{}', and values.csv has values", table.status).into());
    }

    // values against points
    let csv = format!("{}/spec/values.csv", run.folder);
    let (points, at_point) = values_at_points(config, row, &values, &csv, None)?;
    let netlists: BTreeSet<&str> = values.iter().map(|value| value.netlist.as_str()).collect();
    if netlists.len() > 1 {
        return Err(format!("{csv}: row {} was judged on both the layout and the schematic", row.name).into());
    }

    // signoff's Worst
    let worst = if row.has_limit() { Some(signoff_worst(&points, &at_point, &values, &table.worst_place, row.samples > 0, &what)?) } else { None };

    // lines
    let numbers: Vec<f64> = values.iter().map(|value| value.value).collect();
    let mut lines = Vec::new();
    for (point, found) in at_point.iter().enumerate() {
        let first = values[found[0]];
        let least = found.iter().copied().reduce(|a, b| if numbers[b] < numbers[a] { b } else { a }).expect("values");
        let greatest = found.iter().copied().reduce(|a, b| if numbers[b] > numbers[a] { b } else { a }).expect("values");
        if row.samples > 0 {
            let mut shown: Vec<(usize, &str)> = if least == greatest { vec![(least, "")] } else { vec![(least, " (least)"), (greatest, " (greatest)")] };
            if let Some(Worst::Value(index)) = worst
                && found.contains(&index)
                && !shown.iter().any(|(shown, _)| *shown == index)
            {
                shown.push((index, " (signoff's Worst)"));
            }
            for (index, word) in shown {
                let value = values[index];
                lines.push(Line {
                    place: format!("{}{word}", value.label()),
                    value: significant(value.value, 5),
                    margin: row.margin(value.value),
                    worst: worst == Some(Worst::Value(index)),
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
            let worst = worst == Some(Worst::Point(point)) && margin.is_some();
            lines.push(Line { place: first.place.clone(), value, margin, worst, netlist: first.netlist.clone(), range });
        }
    }
    Ok(lines)
}
