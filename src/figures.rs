use crate::measure::ramp::measure;
use crate::measure::trace::Piece;
use crate::measure::wrdata::Wrdata;
use plotters::prelude::*;
use std::error::Error;
use std::path::Path;

type Failure = Box<dyn Error>;

const SIZE: (u32, u32) = (720, 400);
/// Points a code-indexed series keeps: the least and the greatest of each of half as many bins.
pub const ENVELOPE_POINTS: usize = 2048;

/// A picture written next to the datasheet, and the words under it.
pub struct Figure {
    pub file: String,
    pub caption: String,
}

/// The supply of a run folder's deck, from its `.param vdd=` line.
fn deck_vdd(folder: &Path) -> Result<f64, Failure> {
    let path = folder.join("run.sp");
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    text.lines()
        .find_map(|line| line.strip_prefix(".param vdd="))
        .and_then(|v| v.trim().parse::<f64>().ok())
        .ok_or_else(|| format!("{}: no `.param vdd=` line with a number", path.display()).into())
}

/// The least and the greatest value of each of `points / 2` equal bins, in index order, so that
/// every peak of a long series survives.
pub fn envelope(values: &[f64], points: usize) -> Vec<(usize, f64)> {
    let bins = (points / 2).max(1);
    if values.len() <= points {
        return values.iter().copied().enumerate().collect();
    }
    let mut out = Vec::with_capacity(points);
    for b in 0..bins {
        let (from, to) = (b * values.len() / bins, (b + 1) * values.len() / bins);
        let slice = &values[from..to];
        let least = (0..slice.len()).min_by(|a, c| slice[*a].total_cmp(&slice[*c])).unwrap();
        let greatest = (0..slice.len()).max_by(|a, c| slice[*a].total_cmp(&slice[*c])).unwrap();
        let (first, second) = if least <= greatest { (least, greatest) } else { (greatest, least) };
        out.push((from + first, slice[first]));
        if second != first {
            out.push((from + second, slice[second]));
        }
    }
    out
}

fn range(values: impl Iterator<Item = f64>) -> (f64, f64) {
    let (low, high) = values.fold((f64::INFINITY, f64::NEG_INFINITY), |(l, h), v| (l.min(v), h.max(v)));
    let pad = 0.05 * (high - low).max(1e-12);
    (low - pad, high + pad)
}

/// Writes plotters' SVG with a first line that names its generator.
fn finish(svg: String, path: &Path, note: &str) -> Result<(), Failure> {
    let text = match svg.split_once('\n') {
        Some((head, rest)) => format!("{head}\n<!-- {note} -->\n{rest}"),
        None => svg,
    };
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()).into())
}

/// Ramps 1 and 2 with their least-squares lines, and their deviation from those lines.
fn ramps(run: &Path, out: &Path, stem: &str, note: &str) -> Result<Vec<Figure>, Failure> {
    let folder = run.join("spec/ramp/tt");
    let figures = measure(&folder, deck_vdd(&folder)?)?;
    let data = Wrdata::read(&folder.join(crate::measure::ramp::FILE_NAME))?;
    let (time, vramp) = (data.column("time")?, data.column("v(vramp)")?);
    let window = |(start, end): (f64, f64)| (start + 0.05 * (end - start), end - 0.05 * (end - start));
    let mut series = Vec::new();
    for (name, edge) in [("ramp 1", figures.ramp1_edge_s), ("ramp 2", figures.ramp2_edge_s)] {
        let (from, to) = window(edge);
        let piece = Piece::new(time, vramp, from, to);
        let line = piece.line();
        let points: Vec<(f64, f64, f64)> = piece.points.iter().map(|(t, v)| ((t - edge.0) * 1e6, *v, line.at(*t))).collect();
        series.push((name, points));
    }

    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, SIZE).into_drawing_area();
        root.fill(&WHITE)?;
        let x = range(series.iter().flat_map(|(_, p)| p.iter().map(|q| q.0)));
        let y = range(series.iter().flat_map(|(_, p)| p.iter().map(|q| q.1)));
        let mut chart = ChartBuilder::on(&root).margin(12).x_label_area_size(40).y_label_area_size(60).build_cartesian_2d(x.0..x.1, y.0..y.1)?;
        chart.configure_mesh().disable_mesh().x_desc("time from the edge's start (us)").y_desc("VRAMP (V)").draw()?;
        for ((name, points), colour) in series.iter().zip([BLUE, RED]) {
            chart.draw_series(LineSeries::new(points.iter().map(|p| (p.0, p.1)), colour))?.label(*name).legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], colour));
            chart.draw_series(LineSeries::new(points.iter().map(|p| (p.0, p.2)), colour.mix(0.4).stroke_width(1)))?;
        }
        chart.configure_series_labels().border_style(BLACK).background_style(WHITE).draw()?;
        root.present()?;
    }
    let ramps_file = format!("{stem}-ramps.svg");
    finish(svg, &out.join(&ramps_file), note)?;

    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, SIZE).into_drawing_area();
        root.fill(&WHITE)?;
        let deviation: Vec<(&str, Vec<(f64, f64)>)> = series.iter().map(|(name, p)| (*name, p.iter().map(|q| (q.0, (q.1 - q.2) / figures.fs_v * 100.0)).collect())).collect();
        let x = range(deviation.iter().flat_map(|(_, p)| p.iter().map(|q| q.0)));
        let y = range(deviation.iter().flat_map(|(_, p)| p.iter().map(|q| q.1)));
        let mut chart = ChartBuilder::on(&root).margin(12).x_label_area_size(40).y_label_area_size(70).build_cartesian_2d(x.0..x.1, y.0..y.1)?;
        chart.configure_mesh().disable_mesh().x_desc("time from the edge's start (us)").y_desc("deviation (% FS)").draw()?;
        for ((name, points), colour) in deviation.iter().zip([BLUE, RED]) {
            chart.draw_series(LineSeries::new(points.iter().copied(), colour))?.label(*name).legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], colour));
        }
        chart.configure_series_labels().border_style(BLACK).background_style(WHITE).draw()?;
        root.present()?;
    }
    let deviation_file = format!("{stem}-deviation.svg");
    finish(svg, &out.join(&deviation_file), note)?;
    Ok(vec![
        Figure { file: ramps_file, caption: "Ramps 1 and 2 at tt over their windows, each with its least-squares line (pale), time from each edge's start.".into() },
        Figure { file: deviation_file, caption: format!("Deviation of ramps 1 and 2 from their least-squares lines at tt, in % of FS ({:.3} V).", figures.fs_v) },
    ])
}

/// The OTA's open-loop gain and phase at tt.
fn bode(run: &Path, out: &Path, stem: &str, note: &str) -> Result<Vec<Figure>, Failure> {
    let path = run.join("spec/ota_ac/tt/ota_ac.txt");
    let data = Wrdata::read(&path)?;
    let (frequency, gain, phase) = (data.column("frequency")?, data.column("a_db")?, data.column("a_ph")?);
    if frequency.iter().any(|f| *f <= 0.0) {
        return Err(format!("{}: a frequency at or below 0 Hz", path.display()).into());
    }
    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, (SIZE.0, 560)).into_drawing_area();
        root.fill(&WHITE)?;
        let (upper, lower) = root.split_vertically(280);
        let x = (frequency[0], frequency[frequency.len() - 1]);
        for (area, values, label) in [(&upper, gain, "gain (dB)"), (&lower, phase, "phase (deg)")] {
            let y = range(values.iter().copied());
            let mut chart = ChartBuilder::on(area).margin(12).x_label_area_size(40).y_label_area_size(60).build_cartesian_2d((x.0..x.1).log_scale(), y.0..y.1)?;
            chart.configure_mesh().disable_mesh().x_desc("frequency (Hz)").y_desc(label).draw()?;
            chart.draw_series(LineSeries::new(frequency.iter().copied().zip(values.iter().copied()), &BLUE))?;
        }
        root.present()?;
    }
    let file = format!("{stem}-ota-bode.svg");
    finish(svg, &out.join(&file), note)?;
    Ok(vec![Figure { file, caption: "The OTA's open-loop gain and phase at tt, loaded as in the block (bench ota_ac).".into() }])
}

/// SEIR's INL on ramps 1 and 2 at tt against the model's true INL.
fn inl(run: &Path, out: &Path, stem: &str, note: &str) -> Result<Vec<Figure>, Failure> {
    let path = run.join("spec/seir/tt").join(crate::seir::simulated::INL_FILE);
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    let mut lines = text.lines();
    if lines.next() != Some("code,inl_true_lsb,inl_seir_lsb,inl_histogram_lsb") {
        return Err(format!("{}: not the header that azuslope seir writes", path.display()).into());
    }
    let (mut truth, mut seir) = (Vec::new(), Vec::new());
    for (number, line) in lines.enumerate() {
        let fields: Vec<f64> = line.split(',').map(|f| f.trim().parse::<f64>()).collect::<Result<_, _>>().map_err(|_| format!("{}: line {}: {line:?}", path.display(), number + 2))?;
        let [_, t, s, _] = fields[..] else {
            return Err(format!("{}: line {}: four fields needed", path.display(), number + 2).into());
        };
        truth.push(t);
        seir.push(s);
    }
    if truth.is_empty() {
        return Err(format!("{}: no codes", path.display()).into());
    }
    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, SIZE).into_drawing_area();
        root.fill(&WHITE)?;
        let y = range(truth.iter().chain(&seir).copied());
        let mut chart = ChartBuilder::on(&root).margin(12).x_label_area_size(40).y_label_area_size(60).build_cartesian_2d(0.0..truth.len() as f64, y.0..y.1)?;
        chart.configure_mesh().disable_mesh().x_desc("code").y_desc("INL (LSB)").draw()?;
        for (values, name, colour) in [(&truth, "true", BLACK), (&seir, "SEIR", BLUE)] {
            chart
                .draw_series(LineSeries::new(envelope(values, ENVELOPE_POINTS).into_iter().map(|(k, v)| (k as f64, v)), colour))?
                .label(name)
                .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], colour));
        }
        chart.configure_series_labels().border_style(BLACK).background_style(WHITE).draw()?;
        root.present()?;
    }
    let file = format!("{stem}-seir-inl.svg");
    finish(svg, &out.join(&file), note)?;
    Ok(vec![Figure {
        file,
        caption: format!("INL of the 16-bit model estimated by SEIR on ramps 1 and 2 at tt, against the true INL ({} codes drawn as the least and greatest of {} bins).", truth.len(), ENVELOPE_POINTS / 2),
    }])
}

/// Every picture, written into `out` as STEM-*.svg.
pub fn draw(run: &Path, out: &Path, stem: &str, note: &str) -> Result<Vec<Figure>, Failure> {
    let mut figures = ramps(run, out, stem, note)?;
    figures.extend(bode(run, out, stem, note)?);
    figures.extend(inl(run, out, stem, note)?);
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn envelope_keeps_each_bins_peaks_in_order() {
        // two bins of four: (3 at 1, -2 at 2) and (-5 at 4, 4 at 7)
        let values = [0.0, 3.0, -2.0, 1.0, -5.0, 0.0, 1.0, 4.0];
        assert_eq!(envelope(&values, 4), vec![(1, 3.0), (2, -2.0), (4, -5.0), (7, 4.0)]);
        let reversed: Vec<f64> = values.iter().rev().copied().collect();
        assert_eq!(envelope(&reversed, 4), vec![(0, 4.0), (3, -5.0), (5, -2.0), (6, 3.0)]);
        // short series stay whole
        assert_eq!(envelope(&[1.0, 2.0], 4), vec![(0, 1.0), (1, 2.0)]);
    }

    #[test]
    fn a_run_without_its_files_fails_naming_them() {
        let dir = std::env::temp_dir().join(format!("azuslope-figures-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let err = draw(&dir, &dir, "x", "note").err().unwrap().to_string();
        assert!(err.contains("ramp/tt"), "{err}");
        let err = inl(&dir, &dir, "x", "note").err().unwrap().to_string();
        assert!(err.contains("seir_inl.csv"), "{err}");
        std::fs::create_dir_all(dir.join("spec/seir/tt")).unwrap();
        std::fs::write(dir.join("spec/seir/tt/seir_inl.csv"), "code,inl_true_lsb,inl_seir_lsb,inl_histogram_lsb\n0,0,0\n").unwrap();
        let err = inl(&dir, &dir, "x", "note").err().unwrap().to_string();
        assert!(err.contains("line 2"), "{err}");
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
