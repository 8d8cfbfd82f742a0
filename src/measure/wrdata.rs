use super::MeasureError;
use std::fs;
use std::path::{Path, PathBuf};

/// A file that ngspice's `wrdata` writes with `set wr_singlescale` and `set wr_vecnames`.
#[derive(Debug, Clone)]
pub struct Wrdata {
    pub path: PathBuf,
    names: Vec<String>,
    columns: Vec<Vec<f64>>,
}

impl Wrdata {
    /// Read the whole file. Fails, naming the file and line, on: no file, no names line, a name given
    /// twice, a row with another number of fields than names, a field that is not a finite number,
    /// a blank line before the last row, a last line without its line end (a file cut short), fewer
    /// than two rows, neither a `time` nor a `frequency` column, or a scale that does not increase.
    pub fn read(path: &Path) -> Result<Wrdata, MeasureError> {
        let error = |line: Option<usize>, reason: String| MeasureError::file(path, line, reason);
        let text = fs::read_to_string(path).map_err(|e| error(None, format!("can't be read: {e}")))?;
        let lines: Vec<&str> = text.lines().collect();
        if !text.is_empty() && !text.ends_with('\n') {
            return Err(error(Some(lines.len()), "the last line has no line end: the file was cut short".into()));
        }
        let mut rows = lines.iter().enumerate().map(|(index, line)| (index + 1, *line));
        // `#` lines before the names are the test cases' notes; ngspice writes none
        let (header_no, header) = rows
            .by_ref()
            .find(|(_, line)| !line.trim_start().starts_with('#'))
            .ok_or_else(|| error(None, "no line of vector names (empty file)".into()))?;
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        if names.is_empty() {
            return Err(error(Some(header_no), "blank where the line of vector names should be".into()));
        }
        for (index, name) in names.iter().enumerate() {
            if names[..index].contains(name) {
                return Err(error(Some(header_no), format!("column `{name}` is named twice")));
            }
            if name.parse::<f64>().is_ok() {
                return Err(error(
                    Some(header_no),
                    format!("`{name}` is a number, not a vector name (written without wr_vecnames?)"),
                ));
            }
        }
        let mut columns: Vec<Vec<f64>> = vec![Vec::new(); names.len()];
        let mut blank_at: Option<usize> = None;
        for (line_no, line) in rows {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.is_empty() {
                blank_at.get_or_insert(line_no);
                continue;
            }
            if let Some(blank_no) = blank_at {
                return Err(error(Some(blank_no), "blank line between rows (a second block of data?)".into()));
            }
            if fields.len() != names.len() {
                let kind = if fields.len() < names.len() { "truncated row" } else { "row too long" };
                return Err(error(Some(line_no), format!("{kind}: {} fields, {} names", fields.len(), names.len())));
            }
            for ((field, name), column) in fields.iter().zip(&names).zip(columns.iter_mut()) {
                match field.parse::<f64>() {
                    Ok(value) if value.is_finite() => column.push(value),
                    _ => {
                        return Err(error(
                            Some(line_no),
                            format!("`{field}` in column `{name}` is not a finite number"),
                        ));
                    }
                }
            }
        }
        let wrdata = Wrdata { path: path.to_path_buf(), names, columns };
        let scale = if wrdata.names.iter().any(|n| n == "time") { "time" } else { "frequency" };
        let unit = if scale == "time" { "s" } else { "Hz" };
        let time = wrdata.column(scale).map_err(|_| error(None, format!("no `time` or `frequency` column (columns: {})", wrdata.names.join(" "))))?;
        if time.len() < 2 {
            return Err(error(None, format!("{} rows of data; at least two needed", time.len())));
        }
        // Rows follow the names line with no blank line between, so row k is line header_no + 1 + k.
        let first_row = header_no + 1;
        if let Some(k) = (1..time.len()).find(|&k| time[k] <= time[k - 1]) {
            return Err(error(
                Some(first_row + k),
                format!("{scale} {:e} {unit} does not increase (previous row {:e} {unit})", time[k], time[k - 1]),
            ));
        }
        Ok(wrdata)
    }

    /// The column named exactly `name` (as wrdata spelled it in the names line).
    pub fn column(&self, name: &str) -> Result<&[f64], MeasureError> {
        match self.names.iter().position(|found| found == name) {
            Some(index) => Ok(&self.columns[index]),
            None => Err(MeasureError::file(
                &self.path,
                None,
                format!("no column `{name}` (columns: {})", self.names.join(" ")),
            )),
        }
    }

    pub fn names(&self) -> &[String] {
        &self.names
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn write(name: &str, text: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("azuslope-wrdata-{}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        let path = dir.join(name);
        fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn an_ac_file_reads_on_its_frequency_scale() {
        let path = write("ac.txt", " frequency a_db\n 0.1 73.2\n 1 73.1\n");
        assert_eq!(Wrdata::read(&path).unwrap().column("a_db").unwrap(), &[73.2, 73.1]);
        let path = write("ac_falling.txt", " frequency a_db\n 1 73.2\n 0.1 73.1\n");
        assert!(Wrdata::read(&path).unwrap_err().to_string().contains("frequency 1e-1 Hz does not increase"));
        let path = write("no_scale.txt", " a_db a_ph\n 73.2 0\n 73.1 -1\n");
        assert!(Wrdata::read(&path).unwrap_err().to_string().contains("no `time` or `frequency` column"));
    }
}
