use super::{table_path_at, Mos, COLUMNS};
use crate::ngspice::PROCESSES;
use std::error::Error;
use std::fmt;
use std::path::{Path, PathBuf};

/// Largest relative difference a value may have.
pub const REL_TOL: f64 = 0.01;
/// Floor of vgs_v's relative difference |a - b| / max(|a|, |b|, floor). vgs_v is printed to 1 mV and
/// can sit near 0 V, where one print step would otherwise count as a large change (at the floor one
/// step is 1 %); the other columns are positive ratios printed to 5 significant digits, compared
/// purely relative.
pub const VGS_FLOOR_V: f64 = 0.1;
/// Differences listed in a failure before the count of the rest.
const LISTED: usize = 10;

/// Where a compared table first fails.
#[derive(Clone, Debug, PartialEq)]
pub struct CheckError {
    pub reason: String,
}

impl fmt::Display for CheckError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", self.reason)
    }
}

impl Error for CheckError {}

/// The largest relative difference of one comparison and where it is.
#[derive(Clone, Debug, PartialEq)]
pub struct Largest {
    pub relative: f64,
    pub file: PathBuf,
    pub line: usize,
    pub column: &'static str,
    pub reference: f64,
    pub rebuilt: f64,
}

/// What a passing comparison saw.
#[derive(Clone, Debug, PartialEq)]
pub struct Agreement {
    pub tables: usize,
    pub values: usize,
    /// None when every value is equal.
    pub largest: Option<Largest>,
}

impl Agreement {
    fn merge(&mut self, other: Agreement) {
        self.tables += other.tables;
        self.values += other.values;
        if let Some(o) = other.largest {
            if self.largest.as_ref().is_none_or(|l| o.relative > l.relative) {
                self.largest = Some(o);
            }
        }
    }
}

/// The floor of the relative difference of value column `k`.
fn floor(k: usize) -> f64 {
    if COLUMNS[k] == "vgs_v" { VGS_FLOOR_V } else { 0.0 }
}

/// |a - b| / max(|a|, |b|, floor); 0 for equal values.
pub fn relative_difference(a: f64, b: f64, floor: f64) -> f64 {
    if a == b {
        return 0.0;
    }
    (a - b).abs() / a.abs().max(b.abs()).max(floor)
}

/// One row of a table: its line (1-based) and its cells.
struct Row {
    line: usize,
    cells: [f64; 7],
    /// The cells as printed, for the failure text.
    text: Vec<String>,
}

/// One curve: (l_um, vds_v) and its rows.
struct Curve {
    l_um: f64,
    vds_v: f64,
    rows: Vec<Row>,
}

/// Header lines 2 and 3 and the curves of a table's text; a cell that is not a number fails.
fn read(path: &Path, text: &str) -> Result<(Vec<String>, Vec<Curve>), CheckError> {
    let fail = |line: usize, reason: String| CheckError { reason: format!("{}:{line}: {reason}", path.display()) };
    let lines: Vec<&str> = text.lines().collect();
    if lines.len() < 4 {
        return Err(fail(lines.len().max(1), "truncated: no rows after the header".into()));
    }
    let header = vec![lines[1].to_string(), lines[2].to_string()];
    let mut curves: Vec<Curve> = Vec::new();
    for (index, raw) in lines.iter().enumerate().skip(3) {
        let line = index + 1;
        let cells: Vec<&str> = raw.split('\t').collect();
        if cells.len() != COLUMNS.len() {
            return Err(fail(line, format!("{} cells, the header has {}", cells.len(), COLUMNS.len())));
        }
        let mut v = [0.0; 7];
        for (k, cell) in cells.iter().enumerate() {
            v[k] = match cell.trim().parse::<f64>() {
                Ok(x) if x.is_finite() => x,
                _ => return Err(fail(line, format!("column {} '{}' is not a number", COLUMNS[k], cell))),
            };
        }
        let row = Row { line, cells: v, text: cells.iter().map(|c| c.trim().to_string()).collect() };
        match curves.last_mut() {
            Some(c) if c.l_um == v[0] && c.vds_v == v[1] => c.rows.push(row),
            _ => curves.push(Curve { l_um: v[0], vds_v: v[1], rows: vec![row] }),
        }
    }
    Ok((header, curves))
}

fn span(c: &Curve) -> String {
    format!("{} points, lines {}-{}", c.rows.len(), c.rows[0].line, c.rows.last().unwrap().line)
}

/// Compares one rebuilt table with its reference; fails on a header, grid or value difference.
pub fn compare_tables(reference: &Path, reference_text: &str, rebuilt: &Path, rebuilt_text: &str) -> Result<Agreement, CheckError> {
    let (ref_header, ref_curves) = read(reference, reference_text)?;
    let (new_header, new_curves) = read(rebuilt, rebuilt_text)?;
    for (k, (a, b)) in ref_header.iter().zip(&new_header).enumerate() {
        if a != b {
            return Err(CheckError { reason: format!("{}:{}: header '{a}', rebuilt {}:{} has '{b}'", reference.display(), k + 2, rebuilt.display(), k + 2) });
        }
    }
    // the grid: the same (L, Vds) curves in the same order, each with the same number of points
    let grid_error = |what: String| CheckError { reason: format!("{}: grid differs from rebuilt {}: {what}", reference.display(), rebuilt.display()) };
    for i in 0..ref_curves.len().max(new_curves.len()) {
        match (ref_curves.get(i), new_curves.get(i)) {
            (Some(a), Some(b)) if a.l_um != b.l_um || a.vds_v != b.vds_v => {
                return Err(grid_error(format!(
                    "curve {} is l_um {} vds_v {} (line {}), rebuilt l_um {} vds_v {} (line {})",
                    i + 1, a.l_um, a.vds_v, a.rows[0].line, b.l_um, b.vds_v, b.rows[0].line
                )));
            }
            (Some(a), Some(b)) if a.rows.len() != b.rows.len() => {
                return Err(grid_error(format!("l_um {} vds_v {}: {}, rebuilt {}", a.l_um, a.vds_v, span(a), span(b))));
            }
            (Some(_), Some(_)) => {}
            (Some(a), None) => return Err(grid_error(format!("l_um {} vds_v {} ({}) is missing from the rebuilt table", a.l_um, a.vds_v, span(a)))),
            (None, Some(b)) => return Err(grid_error(format!("the rebuilt table has l_um {} vds_v {} ({}) in addition", b.l_um, b.vds_v, span(b)))),
            (None, None) => unreachable!(),
        }
    }
    let mut differences = Vec::new();
    let mut values = 0;
    let mut largest: Option<Largest> = None;
    for (a, b) in ref_curves.iter().zip(&new_curves) {
        for (ra, rb) in a.rows.iter().zip(&b.rows) {
            for k in 2..COLUMNS.len() {
                values += 1;
                let relative = relative_difference(ra.cells[k], rb.cells[k], floor(k));
                if relative > REL_TOL {
                    differences.push(format!(
                        "{}:{}: column {}: {} in the table, {} rebuilt ({}:{}), {:.2}% apart",
                        reference.display(), ra.line, COLUMNS[k], ra.text[k], rb.text[k], rebuilt.display(), rb.line, 100.0 * relative
                    ));
                }
                if relative > 0.0 && largest.as_ref().is_none_or(|l| relative > l.relative) {
                    largest = Some(Largest { relative, file: reference.into(), line: ra.line, column: COLUMNS[k], reference: ra.cells[k], rebuilt: rb.cells[k] });
                }
            }
        }
    }
    if !differences.is_empty() {
        let more = differences.len().saturating_sub(LISTED);
        let mut reason = format!("{} values differ by more than {}%:\n{}", differences.len(), 100.0 * REL_TOL, differences[..differences.len().min(LISTED)].join("\n"));
        if more > 0 {
            reason.push_str(&format!("\n... and {more} more"));
        }
        return Err(CheckError { reason });
    }
    Ok(Agreement { tables: 1, values, largest })
}

/// Compares every table that `azuslope characterise` makes, in `reference` against `rebuilt`.
pub fn compare_dirs(reference: &Path, rebuilt: &Path) -> Result<Agreement, CheckError> {
    let mut all = Agreement { tables: 0, values: 0, largest: None };
    let mut failures = Vec::new();
    for mos in [Mos::Nmos, Mos::Pmos] {
        for (process, &vsb) in PROCESSES.iter().flat_map(|p| mos.vsb_v().iter().map(move |v| (p, v))) {
            let (a, b) = (table_path_at(reference, mos, process, vsb), table_path_at(rebuilt, mos, process, vsb));
            let texts = std::fs::read_to_string(&a)
                .map_err(|e| format!("{}: missing or unreadable: {e}", a.display()))
                .and_then(|ta| std::fs::read_to_string(&b).map(|tb| (ta, tb)).map_err(|e| format!("{}: missing or unreadable: {e}", b.display())));
            match texts {
                Ok((ta, tb)) => match compare_tables(&a, &ta, &b, &tb) {
                    Ok(agreement) => all.merge(agreement),
                    Err(e) => failures.push(e.reason),
                },
                Err(reason) => failures.push(reason),
            }
        }
    }
    if !failures.is_empty() {
        return Err(CheckError { reason: failures.join("\n") });
    }
    Ok(all)
}

/// The scratch folders of the check: rebuilt tables and ngspice runs, under build/ (never data/).
pub fn check_dirs() -> (PathBuf, PathBuf) {
    let root = PathBuf::from("build/characterise-check");
    (root.join("tables"), root.join("work"))
}

/// Rebuilds every table into the scratch folder and compares it with `reference`; the report line
/// names the largest relative difference.
pub fn check(reference: &Path, jobs: usize) -> Result<String, Box<dyn Error>> {
    let (tables, work) = check_dirs();
    if tables.canonicalize().ok().zip(reference.canonicalize().ok()).is_some_and(|(a, b)| a == b) {
        return Err(format!("{}: the check's scratch folder is the reference folder", tables.display()).into());
    }
    // a table left from an earlier check must not stand in for one this run failed to make
    if tables.exists() {
        std::fs::remove_dir_all(&tables).map_err(|e| format!("{}: {e}", tables.display()))?;
    }
    super::characterise::characterise(&tables, &work, jobs)?;
    let agreement = compare_dirs(reference, &tables)?;
    let largest = match &agreement.largest {
        Some(l) => format!(
            "largest relative difference {:.4}% at {}:{} column {} ({:e} in the table, {:e} rebuilt)",
            100.0 * l.relative, l.file.display(), l.line, l.column, l.reference, l.rebuilt
        ),
        None => "largest relative difference 0% (every value equal)".into(),
    };
    Ok(format!(
        "characterise --check: {} tables in {} rebuilt into {}, {} values compared within {}% (vgs_v floor {VGS_FLOOR_V} V); {largest}\n",
        agreement.tables, reference.display(), tables.display(), agreement.values, 100.0 * REL_TOL
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/device").join(name)
    }

    fn compare(rebuilt: &str) -> Result<Agreement, CheckError> {
        let (a, b) = (case("small.tsv"), case(rebuilt));
        compare_tables(&a, &std::fs::read_to_string(&a).unwrap(), &b, &std::fs::read_to_string(&b).unwrap())
    }

    #[test]
    fn equal_tables_pass_with_no_difference() {
        let agreement = compare("small.tsv").unwrap();
        assert_eq!((agreement.tables, agreement.values, agreement.largest), (1, 12 * 5, None));
    }

    #[test]
    fn value_off_by_1p5_percent_fails() {
        // line 8 of small.tsv: gds_id_v 0.08, rebuilt 0.0812
        let error = compare("check_off_1p5pct.tsv").unwrap_err().to_string();
        for word in ["small.tsv:8:", "column gds_id_v", "0.08 in the table", "0.0812 rebuilt", "check_off_1p5pct.tsv:8", "1.48% apart"] {
            assert!(error.contains(word), "'{word}' not in: {error}");
        }
    }

    #[test]
    fn value_off_by_0p5_percent_passes_and_is_the_largest() {
        let agreement = compare("check_off_0p5pct.tsv").unwrap();
        let largest = agreement.largest.unwrap();
        assert_eq!((largest.line, largest.column, largest.reference, largest.rebuilt), (8, "gds_id_v", 0.08, 0.0804));
        assert!((largest.relative - 0.0004 / 0.0804).abs() < 1e-12, "{}", largest.relative);
    }

    #[test]
    fn dropped_point_fails_as_a_grid_difference() {
        let error = compare("check_dropped_point.tsv").unwrap_err().to_string();
        for word in ["grid differs", "l_um 0.5 vds_v 1.65", "3 points, lines 7-9", "rebuilt 2 points, lines 7-8"] {
            assert!(error.contains(word), "'{word}' not in: {error}");
        }
    }

    #[test]
    fn other_vds_fails_as_a_grid_difference() {
        let error = compare("check_other_vds.tsv").unwrap_err().to_string();
        assert!(error.contains("grid differs") && error.contains("vds_v 1.65") && error.contains("vds_v 1.6 "), "{error}");
    }

    #[test]
    fn garbled_number_fails() {
        let error = compare("check_garbled.tsv").unwrap_err().to_string();
        assert!(error.contains("check_garbled.tsv:8:") && error.contains("column gds_id_v '0.0x8'"), "{error}");
        // garbled in the reference as well
        let (a, b) = (case("check_garbled.tsv"), case("small.tsv"));
        let error = compare_tables(&a, &std::fs::read_to_string(&a).unwrap(), &b, &std::fs::read_to_string(&b).unwrap()).unwrap_err();
        assert!(error.to_string().contains("check_garbled.tsv:8:"), "{error}");
    }

    #[test]
    fn missing_file_fails() {
        let empty = std::env::temp_dir().join(format!("azuslope-check-empty-{}", std::process::id()));
        std::fs::create_dir_all(&empty).unwrap();
        let error = compare_dirs(&crate::device::data_dir(), &empty).unwrap_err().to_string();
        assert!(error.contains("hv_nmos_tt.tsv: missing or unreadable") && error.contains("hv_pmos_fs.tsv: missing or unreadable"), "{error}");
        let error = compare_dirs(&empty, &crate::device::data_dir()).unwrap_err().to_string();
        assert!(error.contains(&empty.join("hv_nmos_tt.tsv").display().to_string()), "{error}");
        let _ = std::fs::remove_dir_all(empty);
    }

    #[test]
    fn committed_tables_agree_with_themselves() {
        let agreement = compare_dirs(&crate::device::data_dir(), &crate::device::data_dir()).unwrap();
        assert_eq!(agreement.tables, 30);
        assert!(agreement.values > 30000 && agreement.largest.is_none(), "{agreement:?}");
    }

    /// small.tsv with line `line`, column `column` (0-based) set to `value`.
    fn changed(lines: &[(usize, usize, &str)]) -> String {
        let text = std::fs::read_to_string(case("small.tsv")).unwrap();
        text.lines()
            .enumerate()
            .map(|(i, l)| {
                let mut cells: Vec<String> = l.split('\t').map(str::to_string).collect();
                for &(line, column, value) in lines {
                    if i + 1 == line {
                        cells[column] = value.into();
                    }
                }
                cells.join("\t") + "\n"
            })
            .collect()
    }

    #[test]
    fn largest_difference_in_both_orders() {
        // line 5 gm_id_v 12 -> 12.036 (0.3%), line 10 gm_id_v 16 -> 16.112 (0.7%); then the sizes swapped
        let a = case("small.tsv");
        let reference = std::fs::read_to_string(&a).unwrap();
        let first = changed(&[(5, 4, "12.036"), (10, 4, "16.112")]);
        let second = changed(&[(5, 4, "12.0846"), (10, 4, "16.048")]);
        let l1 = compare_tables(&a, &reference, &a, &first).unwrap().largest.unwrap();
        let l2 = compare_tables(&a, &reference, &a, &second).unwrap().largest.unwrap();
        assert_eq!((l1.line, l1.column), (10, "gm_id_v"));
        assert_eq!((l2.line, l2.column), (5, "gm_id_v"));
    }

    #[test]
    fn vgs_near_zero_uses_the_floor() {
        // vgs_v 0.6 -> 0.605 is 0.83%; on a value near 0 V, 0.02 -> 0.0209 (one 0.9 mV step) stays within the floor
        let a = case("small.tsv");
        let low = changed(&[(4, 2, "0.02")]);
        let low_moved = changed(&[(4, 2, "0.0209")]);
        assert!(compare_tables(&a, &low, &a, &low_moved).is_ok());
        // just past the floor's 1%: 0.02 -> 0.0211 is 1.1 mV
        let past = changed(&[(4, 2, "0.0211")]);
        let error = compare_tables(&a, &low, &a, &past).unwrap_err().to_string();
        assert!(error.contains("column vgs_v") && error.contains("1.10% apart"), "{error}");
        assert!(compare_tables(&a, &std::fs::read_to_string(&a).unwrap(), &a, &changed(&[(4, 2, "0.605")])).is_ok());
    }

    #[test]
    fn relative_difference_edges() {
        assert_eq!(relative_difference(0.0, 0.0, 0.0), 0.0);
        assert!((relative_difference(1.0, 1.0101, 0.0) - 0.0101 / 1.0101).abs() < 1e-15);
        assert_eq!(relative_difference(-2.0, 2.0, 0.0), 2.0);
        assert!((relative_difference(0.01, 0.0, 0.1) - 0.1).abs() < 1e-15);
    }
}
