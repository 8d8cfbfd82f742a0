use crate::digest::sha256_hex;
use crate::tech::script::spacings;
use std::error::Error;
use std::path::Path;

type Failure = Box<dyn Error>;

/// One rule's figure in one cell, in um.
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub cell: String,
    pub rule: String,
    /// None where the cell has no line of the rule's class, or none within the script's reach
    pub value: Option<f64>,
    pub at: Option<(f64, f64)>,
    pub limit: f64,
    pub max: bool,
    /// the margin, or the least margin where nothing was found within reach
    pub margin: Option<f64>,
    /// the text after the value, as the script printed it
    pub text: String,
}

/// A cell's GDS file as the report names it.
#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub file: String,
    pub sha256: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Report {
    pub cells: Vec<Cell>,
    pub figures: Vec<Figure>,
}

fn rules() -> Vec<String> {
    std::iter::once("LU.b".to_string()).chain(spacings().iter().map(|spacing| spacing.rule.to_string())).collect()
}

fn parse_um(text: &str, what: &str) -> Result<f64, Failure> {
    let value: f64 = text.trim().trim_end_matches(" um").parse().map_err(|_| format!("{what}: '{text}' is no length in um"))?;
    if !value.is_finite() {
        return Err(format!("{what}: '{text}' is no length in um").into());
    }
    Ok(value)
}

fn figure(cell: &str, rule: &str, text: &str, what: &str) -> Result<Figure, Failure> {
    let parts: Vec<&str> = text.split("; ").collect();
    let limit_part = parts.iter().find(|part| part.starts_with("limit ")).ok_or_else(|| format!("{what}: no limit in '{text}'"))?;
    let (limit, sense) = limit_part["limit ".len()..].rsplit_once(' ').ok_or_else(|| format!("{what}: '{limit_part}'"))?;
    let max = match sense {
        "max" => true,
        "min" => false,
        _ => return Err(format!("{what}: '{limit_part}' is neither min nor max").into()),
    };
    let limit = parse_um(limit, what)?;
    let margin_part = parts.iter().find(|part| part.starts_with("margin "));
    let margin = match margin_part {
        Some(part) => Some(parse_um(part["margin ".len()..].trim_start_matches("above "), what)?),
        None => None,
    };

    let first = parts[0];
    let (value, at) = if first.starts_with("none") {
        (None, None)
    } else if first.starts_with("no substrate tie") {
        return Err(format!("{what}: {first}").into());
    } else {
        let (value, place) = first.split_once(" at (").ok_or_else(|| format!("{what}: no place in '{first}'"))?;
        let (x, y) = place.trim_end_matches(')').split_once(", ").ok_or_else(|| format!("{what}: '{place}' is no place"))?;
        (Some(parse_um(value, what)?), Some((parse_um(x, what)?, parse_um(y, what)?)))
    };
    if value.is_some() && margin.is_none() {
        return Err(format!("{what}: no margin in '{text}'").into());
    }
    if let (Some(value), Some(margin)) = (value, margin) {
        let expected = if max { limit - value } else { value - limit };
        if (expected - margin).abs() > 0.0015 {
            return Err(format!("{what}: margin {margin} does not follow from {value} against {limit}").into());
        }
    }

    // a figure past its limit fails whatever the verdict line says
    if let Some(value) = value {
        if (max && value > limit) || (!max && value < limit) {
            return Err(format!("{what}: {cell}.{rule} = {value} um is past its limit of {limit} um ({})", if max { "max" } else { "min" }).into());
        }
    }
    if let Some(margin) = margin.filter(|margin| *margin < 0.0) {
        return Err(format!("{what}: {cell}.{rule} has a negative margin {margin} um").into());
    }
    Ok(Figure { cell: cell.into(), rule: rule.into(), value, at, limit, max, margin, text: text.into() })
}

/// Reads the report's text. Fails unless its last line is a PASS, every cell has every rule and
/// every figure is within its limit.
pub fn parse(text: &str, source: &str) -> Result<Report, Failure> {
    let rules = rules();
    let mut cells: Vec<Cell> = Vec::new();
    let mut figures = Vec::new();
    let mut verdict = None;
    for (number, line) in text.lines().enumerate() {
        let what = format!("{source}, line {}", number + 1);
        if let Some(verdict) = &verdict {
            return Err(format!("{what}: '{line}' after the verdict 'rules = {verdict}', which must be the last line").into());
        }
        let (key, value) = line.split_once(" = ").ok_or_else(|| format!("{what}: '{line}' is no 'name = value' line"))?;
        if key == "rules" {
            verdict = Some(value.to_string());
            continue;
        }
        if key == "unmeasured" {
            return Err(format!("{what}: {value}").into());
        }
        // a cell's name may hold a dot, so the rule is found from the end
        let suffix = ["file", "sha256"].iter().map(|name| name.to_string()).chain(rules.iter().cloned()).find(|name| key.ends_with(&format!(".{name}")));
        let Some(rule) = suffix else {
            return Err(format!("{what}: '{key}' names no known rule").into());
        };
        let cell = &key[..key.len() - rule.len() - 1];
        if cell.is_empty() {
            return Err(format!("{what}: '{key}' names no cell").into());
        }
        let rule = rule.as_str();
        match rule {
            "file" => cells.push(Cell { name: cell.into(), file: value.into(), sha256: String::new() }),
            "sha256" => {
                let known = cells.iter_mut().find(|known| known.name == cell).ok_or_else(|| format!("{what}: sha256 of {cell} before its file"))?;
                known.sha256 = value.into();
            }
            _ => {
                if !cells.iter().any(|known| known.name == cell) {
                    return Err(format!("{what}: {key} before {cell}'s file").into());
                }
                if figures.iter().any(|known: &Figure| known.cell == cell && known.rule == rule) {
                    return Err(format!("{what}: {key} twice").into());
                }
                figures.push(figure(cell, rule, value, &what)?);
            }
        }
    }
    match verdict.as_deref() {
        Some(verdict) if verdict.starts_with("PASS") => {}
        Some(verdict) => return Err(format!("{source}: rules = {verdict}").into()),
        None => return Err(format!("{source}: no 'rules =' verdict line").into()),
    }
    if cells.is_empty() {
        return Err(format!("{source}: no cell").into());
    }
    for cell in &cells {
        if cell.sha256.is_empty() {
            return Err(format!("{source}: no sha256 for {}", cell.name).into());
        }
        for rule in &rules {
            if !figures.iter().any(|figure| figure.cell == cell.name && &figure.rule == rule) {
                return Err(format!("{source}: {} has no {rule}", cell.name).into());
            }
        }
    }
    Ok(Report { cells, figures })
}

/// Reads the report at `path`, and holds each cell's GDS to the file that was measured.
pub fn read(path: &Path) -> Result<Report, Failure> {
    let source = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{source}: {e} (make rules writes it)"))?;
    let report = parse(&text, &source)?;
    for cell in &report.cells {
        let digest = sha256_hex(Path::new(&cell.file)).map_err(|e| format!("{source}: {e}"))?;
        if digest != cell.sha256 {
            return Err(format!("{source}: {} has changed since it was measured (make rules)", cell.file).into());
        }
    }
    Ok(report)
}

#[cfg(test)]
mod tests {
    use super::*;
    use sha2::{Digest, Sha256};

    fn good() -> String {
        let mut text = String::from("amp.file = build/gds/amp.gds\namp.sha256 = 00ff\n");
        text.push_str("amp.LU.b = 4.705 um at (4.380, 5.545); limit 20.000 um max; margin 15.295 um\n");
        text.push_str("amp.M1.e = 0.225 um at (0.612, 2.000); limit 0.220 um min; margin 0.005 um\n");
        text.push_str("amp.M1.f = none: no Metal1 line wider than 10.000 um; limit 0.600 um min\n");
        for spacing in spacings().iter().skip(2) {
            text.push_str(&format!("amp.{} = none within 10.240 um of a line; limit 0.240 um min; margin above 10.000 um\n", spacing.rule));
        }
        text.push_str("rules = PASS: 1 cells in 1 files, every figure within its rule\n");
        text
    }

    fn refused(text: &str) -> String {
        parse(text, "rules.txt").expect_err("must fail").to_string()
    }

    #[test]
    fn reads_figures_places_and_margins() {
        let report = parse(&good(), "rules.txt").unwrap();
        assert_eq!(report.cells, vec![Cell { name: "amp".into(), file: "build/gds/amp.gds".into(), sha256: "00ff".into() }]);
        let latchup = &report.figures[0];
        assert_eq!((latchup.value, latchup.at, latchup.limit, latchup.max, latchup.margin), (Some(4.705), Some((4.38, 5.545)), 20.0, true, Some(15.295)));
        let space = &report.figures[1];
        assert_eq!((space.value, space.limit, space.max, space.margin), (Some(0.225), 0.22, false, Some(0.005)));
        assert_eq!((report.figures[2].value, report.figures[2].margin), (None, None));
        assert_eq!((report.figures[3].value, report.figures[3].margin), (None, Some(10.0)));
        assert_eq!(report.figures.len(), 12);
    }

    #[test]
    fn a_cell_name_with_a_dot() {
        let report = parse(&good().replace("amp.", "amp.v2."), "rules.txt").unwrap();
        assert_eq!(report.cells[0].name, "amp.v2");
        assert!(report.figures.iter().all(|figure| figure.cell == "amp.v2"));
    }

    #[test]
    fn a_verdict_other_than_pass_fails() {
        assert!(refused(&good().replace("rules = PASS: 1 cells in 1 files, every figure within its rule", "rules = FAIL: past the rule: amp.M1.e")).contains("FAIL"));
        assert!(refused(&good().replace("rules = PASS: 1 cells in 1 files, every figure within its rule\n", "")).contains("no 'rules =' verdict"));
        assert!(refused(&good().replace("rules = PASS", "unmeasured = amp.gds: no such file\nrules = PASS")).contains("no such file"));
    }

    #[test]
    fn a_missing_or_repeated_rule_fails() {
        assert!(refused(&good().replace("amp.M1.e = 0.225", "amp.M1.x = 0.225")).contains("'amp.M1.x' names no known rule"));
        let without = good().lines().filter(|line| !line.starts_with("amp.TM2.bR")).collect::<Vec<_>>().join("\n");
        assert!(refused(&without).contains("amp has no TM2.bR"));
        let twice = good().replace("amp.M1.f = none", "amp.M1.e = none");
        assert!(refused(&twice).contains("amp.M1.e twice"));
        assert!(refused(&good().replace("amp.sha256 = 00ff\n", "")).contains("no sha256"));
    }

    #[test]
    fn garbled_lines_fail() {
        assert!(refused(&good().replace("amp.M1.e = 0.225 um", "amp.M1.e = 0.2.25 um")).contains("line 4"));
        assert!(refused(&good().replace("limit 0.220 um min; margin 0.005", "limit 0.220 um least; margin 0.005")).contains("neither min nor max"));
        assert!(refused(&good().replace("; margin 15.295 um", "")).contains("no margin"));
        assert!(refused(&good().replace(" at (4.380, 5.545)", "")).contains("no place"));
        assert!(refused(&good().replace("amp.M1.e = 0.225", "amp.M1.e 0.225")).contains("no 'name = value' line"));
        assert!(refused(&good().replace("amp.M1.e = 0.225 um", "amp.M1.e = NaN um")).contains("no length"));
    }

    #[test]
    fn a_margin_that_does_not_follow_fails() {
        // max: 20 - 4.705 = 15.295; min: 0.225 - 0.22 = 0.005; a swapped sense gives -15.295 and -0.005
        assert!(refused(&good().replace("margin 15.295", "margin -15.295")).contains("does not follow"));
        assert!(refused(&good().replace("margin 0.005", "margin -0.005")).contains("does not follow"));
        assert!(refused(&good().replace("margin 0.005", "margin 0.007")).contains("does not follow"));
    }

    fn with_figure(rule: &str, figure: &str) -> String {
        good().lines().map(|line| if line.starts_with(&format!("amp.{rule} = ")) { format!("amp.{rule} = {figure}") } else { line.to_string() }).collect::<Vec<_>>().join("\n") + "\n"
    }

    #[test]
    fn a_figure_past_its_limit_fails_under_a_pass_verdict() {
        let latchup = |value: &str, margin: &str| with_figure("LU.b", &format!("{value} um at (4.380, 5.545); limit 20.000 um max; margin {margin} um"));
        let space = |value: &str, margin: &str| with_figure("M1.e", &format!("{value} um at (0.612, 2.000); limit 0.220 um min; margin {margin} um"));

        assert_eq!(parse(&latchup("19.999", "0.001"), "rules.txt").unwrap().figures[0].value, Some(19.999));
        assert!(refused(&latchup("20.001", "-0.001")).contains("amp.LU.b = 20.001 um is past its limit of 20 um (max)"));
        assert!(refused(&latchup("20.005", "-0.005")).contains("past its limit"));
        assert_eq!(parse(&space("0.221", "0.001"), "rules.txt").unwrap().figures[1].value, Some(0.221));
        assert!(refused(&space("0.219", "-0.001")).contains("amp.M1.e = 0.219 um is past its limit of 0.22 um (min)"));
        assert!(refused(&space("0.215", "-0.005")).contains("past its limit"));

        // exactly at the limit is within it
        assert!(parse(&latchup("20.000", "0.000"), "rules.txt").is_ok());
        assert!(parse(&space("0.220", "0.000"), "rules.txt").is_ok());

        let beyond_reach = good().replace("margin above 10.000 um", "margin above -10.000 um");
        assert!(refused(&beyond_reach).contains("negative margin"));
    }

    #[test]
    fn a_verdict_that_is_not_the_last_line_fails() {
        let verdict = "rules = PASS: 1 cells in 1 files, every figure within its rule\n";
        let first = format!("{verdict}{}", good().replace(verdict, ""));
        assert!(refused(&first).contains("line 2: 'amp.file = build/gds/amp.gds' after the verdict"));
        let inside = good().replace(verdict, "").replace("amp.M1.f = ", &format!("{verdict}amp.M1.f = "));
        assert!(refused(&inside).contains("which must be the last line"));
        assert!(refused(&format!("{}{verdict}", good())).contains("after the verdict"));
        let fail_then_pass = good().replace(verdict, &format!("rules = FAIL: past the rule: amp.M1.e\n{verdict}"));
        assert!(refused(&fail_then_pass).contains("after the verdict 'rules = FAIL"));
    }

    #[test]
    fn no_tie_fails() {
        let text = good().replace("4.705 um at (4.380, 5.545); limit 20.000 um max; margin 15.295 um", "no substrate tie (contacted pSD Activ outside NWell) for the N+ Activ; limit 20.000 um max");
        assert!(refused(&text).contains("no substrate tie"));
    }

    #[test]
    fn a_gds_changed_since_it_was_measured_fails() {
        let folder = std::env::temp_dir().join(format!("azuslope-rules-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let gds = folder.join("amp.gds");
        std::fs::write(&gds, b"drawn").unwrap();
        let digest: String = Sha256::digest(b"drawn").iter().map(|byte| format!("{byte:02x}")).collect();
        let text = good().replace("build/gds/amp.gds", &gds.display().to_string()).replace("00ff", &digest);
        std::fs::write(folder.join("rules.txt"), &text).unwrap();
        assert!(read(&folder.join("rules.txt")).is_ok());
        std::fs::write(&gds, b"drawn again").unwrap();
        assert!(read(&folder.join("rules.txt")).unwrap_err().to_string().contains("has changed since it was measured"));
        assert!(read(&folder.join("missing.txt")).unwrap_err().to_string().contains("make rules writes it"));
    }
}
