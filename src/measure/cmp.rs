use super::trace::{Piece, crossings, value_at};
use super::wrdata::Wrdata;
use super::{MeasureError, figure_text};
use crate::bench::cmp_offset::{COARSE_WAVE_FILE, WAVE_FILE as OFFSET_WAVE_FILE};
use crate::bench::cmp_tran::{META_FILE, wave_file};
use std::fmt;
use std::fs;
use std::path::{Path, PathBuf};

/// A run's kick is compared with that of a run whose decision lies further away than this.
pub const KICK_CLEARANCE_S: f64 = 2e-6;
/// The kick is read over this span either side of the run's own decision.
pub const KICK_WINDOW_S: f64 = 1e-6;
/// Runs of one cmp_tran deck end at the same instant; a file that ends earlier lost its last rows.
const END_TOLERANCE: f64 = 1e-9;

// SET-UP LINES

/// The `name = value` lines that a comparator deck prints into cmp_meta.txt.
#[derive(Debug, Clone)]
pub struct Meta {
    pub path: PathBuf,
    /// name, value and line number
    entries: Vec<(String, f64, usize)>,
}

impl Meta {
    /// Read the whole file. Fails, naming the file and line, on: no file, a line that is not
    /// `name = value`, a value that is not a finite number, a name given twice, or a last line
    /// without its line end.
    pub fn read(path: &Path) -> Result<Meta, MeasureError> {
        let error = |line: Option<usize>, reason: String| MeasureError::file(path, line, reason);
        let text = fs::read_to_string(path).map_err(|e| error(None, format!("can't be read: {e}")))?;
        if !text.is_empty() && !text.ends_with('\n') {
            return Err(error(Some(text.lines().count()), "the last line has no line end: the file was cut short".into()));
        }
        let mut entries: Vec<(String, f64, usize)> = Vec::new();
        for (index, line) in text.lines().enumerate() {
            let line_no = index + 1;
            let garbled = || error(Some(line_no), format!("`{line}` is not a `name = value` line"));
            let (name, value) = line.split_once('=').ok_or_else(garbled)?;
            let (name, value) = (name.trim(), value.trim());
            if name.is_empty() || name.contains(char::is_whitespace) {
                return Err(garbled());
            }
            if let Some(first) = entries.iter().find(|entry| entry.0 == name) {
                return Err(error(Some(line_no), format!("`{name}` is given twice (first on line {})", first.2)));
            }
            let value = match value.parse::<f64>() {
                Ok(value) if value.is_finite() => value,
                _ => return Err(error(Some(line_no), format!("`{value}` for `{name}` is not a finite number"))),
            };
            entries.push((name.to_string(), value, line_no));
        }
        Ok(Meta { path: path.to_path_buf(), entries })
    }

    fn entry(&self, name: &str) -> Option<&(String, f64, usize)> {
        self.entries.iter().find(|entry| entry.0 == name)
    }

    pub fn get(&self, name: &str) -> Result<f64, MeasureError> {
        self.entry(name)
            .map(|entry| entry.1)
            .ok_or_else(|| MeasureError::file(&self.path, None, format!("no `{name}` line")))
    }

    /// signal_0, signal_1, ... in V: consecutive from 0, at least two.
    pub fn signals(&self) -> Result<Vec<f64>, MeasureError> {
        let mut signals = Vec::new();
        while let Some(entry) = self.entry(&format!("signal_{}", signals.len())) {
            signals.push(entry.1);
        }
        let in_sequence = |name: &str| (0..signals.len()).any(|k| name == format!("signal_{k}"));
        if let Some((name, _, line_no)) = self.entries.iter().find(|e| e.0.starts_with("signal_") && !in_sequence(&e.0)) {
            return Err(MeasureError::file(
                &self.path,
                Some(*line_no),
                format!("`{name}` is out of sequence: the signals found run signal_0 .. signal_{}", signals.len() as isize - 1),
            ));
        }
        if signals.len() < 2 {
            return Err(MeasureError::file(
                &self.path,
                None,
                format!("{} signal line(s) from signal_0 on; at least two needed", signals.len()),
            ));
        }
        Ok(signals)
    }
}

/// An instant of the set-up that must lie within a waveform's rows.
fn inside(data: &Wrdata, time: &[f64], name: &str, at_s: f64) -> Result<(), MeasureError> {
    let (first_s, last_s) = (time[0], time[time.len() - 1]);
    if at_s >= first_s && at_s < last_s {
        return Ok(());
    }
    Err(MeasureError::file(
        &data.path,
        None,
        format!("{name} = {:.4} us lies outside the rows ({:.4} to {:.4} us): cut short?", at_s * 1e6, first_s * 1e6, last_s * 1e6),
    ))
}

// CMP_TRAN

#[derive(Debug, Clone, PartialEq)]
pub struct TranFigures {
    /// delay_k = t_dec,k - t_bal,k per signal; negative when OUT rises before the balance.
    pub delays_s: Vec<f64>,
    pub kickback_v: f64,
    pub idd_a: f64,
    /// Not printed: the instants and the kick's reference run per signal, for tests and errors.
    pub balance_s: Vec<f64>,
    pub decision_s: Vec<f64>,
    pub kick_reference: Vec<usize>,
}

impl TranFigures {
    pub fn delay_s(&self) -> f64 {
        self.delays_s.iter().copied().fold(f64::NEG_INFINITY, f64::max)
    }

    pub fn delay_spread_s(&self) -> f64 {
        self.delay_s() - self.delays_s.iter().copied().fold(f64::INFINITY, f64::min)
    }
}

impl fmt::Display for TranFigures {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        writeln!(f, "delay_ns = {}", figure_text(self.delay_s() * 1e9))?;
        writeln!(f, "delay_spread_ns = {}", figure_text(self.delay_spread_s() * 1e9))?;
        for (k, delay_s) in self.delays_s.iter().enumerate() {
            writeln!(f, "delay_s{k}_ns = {}", figure_text(delay_s * 1e9))?;
        }
        writeln!(f, "kickback_uv = {}", figure_text(self.kickback_v * 1e6))?;
        writeln!(f, "idd_ua = {}", figure_text(self.idd_a * 1e6))
    }
}

/// One signal's run of cmp_tran.
struct Run {
    path: PathBuf,
    time: Vec<f64>,
    kick: Vec<f64>,
    balance_s: f64,
    decision_s: f64,
    idd_a: f64,
}

struct Setup {
    ratio: f64,
    t_az_start: f64,
    t_az_end: f64,
    t_ramp: f64,
    threshold_v: f64,
}

fn read_run(path: &Path, signal_v: f64, setup: &Setup) -> Result<Run, MeasureError> {
    let data = Wrdata::read(path)?;
    let fail = |reason: String| MeasureError::file(path, None, reason);
    let [time, out, rideal, kick, idd] = ["time", "v(out)", "v(rideal)", "kick", "idd"].map(|name| data.column(name));
    let (time, out, rideal, kick, idd) = (time?, out?, rideal?, kick?, idd?);
    inside(&data, time, "t_az_start", setup.t_az_start)?;
    inside(&data, time, "t_ramp", setup.t_ramp)?;
    let last_s = time[time.len() - 1];

    // The balance is read on the ideal source, not on VRAMP, because VRAMP lags it by R x cbus once
    // the ramp runs but not at its start, which would add that lag to the no-signal delay alone.
    let ramp = Piece::new(time, rideal, setup.t_ramp, last_s);
    let start_v = ramp.points[0].1;
    let target_v = signal_v / setup.ratio;
    let balance_s = if target_v <= 0.0 {
        setup.t_ramp
    } else {
        let Some(i) = ramp.points.iter().position(|p| p.1 - start_v >= target_v) else {
            return Err(fail(format!(
                "v(rideal) rises {:.4} V after t_ramp, never the {:.4} V that balances signal {signal_v} V (ratio {})",
                ramp.max() - start_v,
                target_v,
                setup.ratio
            )));
        };
        let ((t0, v0), (t1, v1)) = (ramp.points[i - 1], ramp.points[i]);
        t0 + (target_v - (v0 - start_v)) / (v1 - v0) * (t1 - t0)
    };

    let Some(decision) = crossings(time, out, setup.threshold_v).into_iter().find(|c| c.rising && c.time_s > setup.t_az_end) else {
        return Err(fail(format!(
            "v(out) never rises through {} V after t_az_end = {:.4} us: no decision",
            setup.threshold_v,
            setup.t_az_end * 1e6
        )));
    };

    let idd_a = Piece::new(time, idd, setup.t_az_start, last_s).mean();
    Ok(Run {
        path: path.to_path_buf(),
        time: time.to_vec(),
        kick: kick.to_vec(),
        balance_s,
        decision_s: decision.time_s,
        idd_a,
    })
}

/// The greatest kick of `run` against `reference` within KICK_WINDOW_S of the run's decision, from
/// the ramp's start on: before it the runs differ by their column steps, whose own kick through Cc,
/// X and Cr (some 20 ns long behind the line's RC) is not a decision's.
fn kick_excursion(run: &Run, reference: &Run, t_ramp: f64) -> Result<f64, MeasureError> {
    let window: Vec<usize> =
        (0..run.time.len()).filter(|&i| (run.time[i] - run.decision_s).abs() <= KICK_WINDOW_S && run.time[i] >= t_ramp).collect();
    if window.is_empty() {
        return Err(MeasureError::file(
            &run.path,
            None,
            format!("no row within {} us of the decision at {:.4} us", KICK_WINDOW_S * 1e6, run.decision_s * 1e6),
        ));
    }
    let (first_s, last_s) = (reference.time[0], reference.time[reference.time.len() - 1]);
    let mut excursion_v = 0.0_f64;
    for i in window {
        let t = run.time[i];
        if t < first_s || t > last_s {
            return Err(MeasureError::file(
                &reference.path,
                None,
                format!("the kick is needed at {:.4} us, outside the rows ({:.4} to {:.4} us)", t * 1e6, first_s * 1e6, last_s * 1e6),
            ));
        }
        excursion_v = excursion_v.max((run.kick[i] - value_at(&reference.time, &reference.kick, t)).abs());
    }
    Ok(excursion_v)
}

/// Measure DIR/cmp_meta.txt and DIR/cmp_tran_K.txt at supply `vdd_v`.
pub fn measure_tran(dir: &Path, vdd_v: f64) -> Result<TranFigures, MeasureError> {
    let meta = Meta::read(&dir.join(META_FILE))?;
    // not used by a figure, but a deck whose operating point failed prints none
    meta.get("vres")?;
    let setup = Setup {
        ratio: meta.get("ratio")?,
        t_az_start: meta.get("t_az_start")?,
        t_az_end: meta.get("t_az_end")?,
        t_ramp: meta.get("t_ramp")?,
        threshold_v: vdd_v / 2.0,
    };
    let signals = meta.signals()?;
    if setup.ratio <= 0.0 {
        let line_no = meta.entry("ratio").map(|entry| entry.2);
        return Err(MeasureError::file(&meta.path, line_no, format!("ratio = {} is not a positive Cr/Cc", setup.ratio)));
    }

    let runs: Vec<Run> = signals
        .iter()
        .enumerate()
        .map(|(k, &signal_v)| read_run(&dir.join(wave_file(k)), signal_v, &setup))
        .collect::<Result<_, _>>()?;

    let end_s = |run: &Run| run.time[run.time.len() - 1];
    let latest_s = runs.iter().map(end_s).fold(f64::NEG_INFINITY, f64::max);
    if let Some(short) = runs.iter().find(|run| end_s(run) < latest_s * (1.0 - END_TOLERANCE)) {
        return Err(MeasureError::file(
            &short.path,
            None,
            format!("the rows end at {:.4} us, other runs' at {:.4} us: cut short", end_s(short) * 1e6, latest_s * 1e6),
        ));
    }

    // kick against the run whose decision lies furthest away
    let mut kickback_v = 0.0_f64;
    let mut kick_reference = Vec::new();
    for (k, run) in runs.iter().enumerate() {
        let distance = |j: usize| (runs[j].decision_s - run.decision_s).abs();
        let j = (0..runs.len()).fold(k, |best, j| if distance(j) > distance(best) { j } else { best });
        if distance(j) <= KICK_CLEARANCE_S {
            return Err(MeasureError::file(
                &run.path,
                None,
                format!(
                    "every run decides within {} us of this run's decision at {:.4} us: no run without a decision near to read the kick against",
                    KICK_CLEARANCE_S * 1e6,
                    run.decision_s * 1e6
                ),
            ));
        }
        kickback_v = kickback_v.max(kick_excursion(run, &runs[j], setup.t_ramp)?);
        kick_reference.push(j);
    }

    Ok(TranFigures {
        delays_s: runs.iter().map(|run| run.decision_s - run.balance_s).collect(),
        kickback_v,
        idd_a: runs.iter().map(|run| run.idd_a).fold(f64::NEG_INFINITY, f64::max),
        balance_s: runs.iter().map(|run| run.balance_s).collect(),
        decision_s: runs.iter().map(|run| run.decision_s).collect(),
        kick_reference,
    })
}

// CMP_OFFSET

#[derive(Debug, Clone, PartialEq)]
pub struct OffsetFigures {
    pub offset_v: f64,
    pub lag_v: f64,
    /// Not printed: the column where OUT rose and fell, and at the sweep's start.
    pub col_rise_v: f64,
    pub col_fall_v: f64,
    pub col_az_v: f64,
    /// How the figure was found where the fine sweep alone did not give it.
    pub note: Option<String>,
}

impl OffsetFigures {
    fn of(col_rise_v: f64, col_fall_v: f64, col_az_v: f64, note: Option<String>) -> OffsetFigures {
        OffsetFigures { offset_v: (col_rise_v + col_fall_v) / 2.0 - col_az_v, lag_v: (col_rise_v - col_fall_v) / 2.0, col_rise_v, col_fall_v, col_az_v, note }
    }
}

impl fmt::Display for OffsetFigures {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        if let Some(note) = &self.note {
            writeln!(f, "note: {note}")?;
        }
        writeln!(f, "offset_mv = {}", figure_text(self.offset_v * 1e3))?;
        if self.lag_v.is_finite() {
            writeln!(f, "lag_mv = {}", figure_text(self.lag_v * 1e3))?;
        }
        Ok(())
    }
}

/// The column's levels at OUT's first rise at or after `t_up` and first fall at or after `t_down`,
/// and at `t_sweep`, in one sweep's file; none where OUT did not cross.
struct Sweep {
    path: PathBuf,
    rise_v: Option<f64>,
    fall_v: Option<f64>,
    az_v: f64,
    /// The column's least and greatest level after t_sweep, and whether OUT stayed high throughout.
    low_v: f64,
    high_v: f64,
    out_high: bool,
}

fn read_sweep(path: &Path, threshold_v: f64, t_sweep: f64, t_up: f64, t_down: f64) -> Result<Sweep, MeasureError> {
    let data = Wrdata::read(path)?;
    let [time, col, out] = ["time", "v(col)", "v(out)"].map(|name| data.column(name));
    let (time, col, out) = (time?, col?, out?);
    inside(&data, time, "t_sweep", t_sweep)?;
    let found = crossings(time, out, threshold_v);
    let first = |rising: bool, from_s: f64| found.iter().find(|c| c.rising == rising && c.time_s >= from_s).map(|c| value_at(time, col, c.time_s));
    let after: Vec<usize> = (0..time.len()).filter(|&i| time[i] >= t_sweep).collect();
    Ok(Sweep {
        path: path.to_path_buf(),
        rise_v: first(true, t_up),
        fall_v: first(false, t_down),
        az_v: value_at(time, col, t_sweep),
        low_v: after.iter().map(|&i| col[i]).fold(f64::INFINITY, f64::min),
        high_v: after.iter().map(|&i| col[i]).fold(f64::NEG_INFINITY, f64::max),
        out_high: after.iter().all(|&i| out[i] >= threshold_v),
    })
}

/// Measure DIR/cmp_meta.txt and DIR/cmp_offset.txt at supply `vdd_v`. Where the fine sweep lacks a
/// decision, the coarse sweep's (cmp_offset_coarse.txt) give the figure; where that one lacks a
/// decision too, the comparator did not decide within the coarse sweep's amplitude, and the figure is
/// that amplitude with the missing decision's sign (a failing value, with a note), not a crash.
pub fn measure_offset(dir: &Path, vdd_v: f64) -> Result<OffsetFigures, MeasureError> {
    let meta = Meta::read(&dir.join(META_FILE))?;
    // not used by a figure, but a deck whose operating point or coarse sweep failed prints none
    meta.get("vres")?;
    meta.get("coarse")?;
    let (t_sweep, t_up, t_down) = (meta.get("t_sweep")?, meta.get("t_up")?, meta.get("t_down")?);
    let threshold_v = vdd_v / 2.0;
    let fine = read_sweep(&dir.join(OFFSET_WAVE_FILE), threshold_v, t_sweep, t_up, t_down)?;
    if let (Some(rise_v), Some(fall_v)) = (fine.rise_v, fine.fall_v) {
        return Ok(OffsetFigures::of(rise_v, fall_v, fine.az_v, None));
    }
    let missed = |s: &Sweep| match (s.rise_v, s.fall_v) {
        (None, None) => "rises or falls",
        (None, _) => "rises",
        _ => "falls",
    };
    let (coarse_up, coarse_down, amp_v) = (meta.get("coarse_up")?, meta.get("coarse_down")?, meta.get("coarse_amp")?);
    let coarse = read_sweep(&dir.join(COARSE_WAVE_FILE), threshold_v, t_sweep, coarse_up, coarse_down)?;
    let fine_note = format!("v(out) never {} through {threshold_v} V in the fine sweep ({})", missed(&fine), fine.path.display());
    if let (Some(rise_v), Some(fall_v)) = (coarse.rise_v, coarse.fall_v) {
        return Ok(OffsetFigures::of(rise_v, fall_v, coarse.az_v, Some(format!("{fine_note}; the coarse sweep's decisions give the figure"))));
    }
    // the missing decision lies beyond the sweep: a rise above its top, a fall below its bottom
    let sign = match (coarse.rise_v, coarse.fall_v) {
        (None, Some(_)) => 1.0,
        (Some(_), None) => -1.0,
        _ if coarse.out_high => -1.0,
        _ => 1.0,
    };
    let note = format!(
        "{fine_note}; v(out) never {} through it in the coarse sweep either ({}), whose column ran from {:.4} to {:.4} V: no decision within {amp_v} V, so the offset is given as {:+} V",
        missed(&coarse),
        coarse.path.display(),
        coarse.low_v,
        coarse.high_v,
        sign * amp_v
    );
    Ok(OffsetFigures { offset_v: sign * amp_v, lag_v: f64::NAN, col_rise_v: coarse.rise_v.unwrap_or(f64::NAN), col_fall_v: coarse.fall_v.unwrap_or(f64::NAN), col_az_v: coarse.az_v, note: Some(note) })
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD_V: f64 = 3.3;
    // Limits of the specification's rows (Specification of the column comparator).
    const DELAY_MAX_NS: f64 = 200.0;
    const SPREAD_MAX_NS: f64 = 8.0;
    const KICKBACK_MAX_UV: f64 = 100.0;
    const IDD_MAX_UA: f64 = 3.0;
    const OFFSET_MAX_MV: f64 = 2.0;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/measure/cmp").join(name)
    }

    fn tran(name: &str) -> TranFigures {
        measure_tran(&case(name), VDD_V).unwrap_or_else(|error| panic!("{name}: {error}"))
    }

    fn offset(name: &str) -> OffsetFigures {
        measure_offset(&case(name), VDD_V).unwrap_or_else(|error| panic!("{name}: {error}"))
    }

    /// The printed value of figure `name`.
    fn printed(text: &str, name: &str) -> f64 {
        let line = text.lines().find(|line| line.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name} in:\n{text}"));
        line[name.len() + 3..].parse().unwrap()
    }

    /// A copy of case `base` in a scratch folder, for a test to spoil.
    fn variant(base: &str, name: &str) -> PathBuf {
        let dir = std::env::temp_dir().join(format!("azuslope-cmp-{}", std::process::id())).join(name);
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        for entry in fs::read_dir(case(base)).unwrap() {
            let path = entry.unwrap().path();
            fs::copy(&path, dir.join(path.file_name().unwrap())).unwrap();
        }
        dir
    }

    fn edit(dir: &Path, file: &str, change: impl Fn(&str) -> String) {
        let path = dir.join(file);
        let text = fs::read_to_string(&path).unwrap();
        fs::write(&path, change(&text)).unwrap();
    }

    /// The rows' values in `column` replaced by `value(time, old value)`.
    fn set_column(column: usize, value: impl Fn(f64, f64) -> f64) -> impl Fn(&str) -> String {
        move |text: &str| {
            let mut lines = Vec::new();
            for line in text.lines() {
                let mut fields: Vec<String> = line.split_whitespace().map(str::to_string).collect();
                if let Ok(time) = fields[0].parse::<f64>() {
                    fields[column] = format!("{:e}", value(time, fields[column].parse().unwrap()));
                    lines.push(format!(" {}", fields.join(" ")));
                } else {
                    lines.push(line.to_string());
                }
            }
            lines.join("\n") + "\n"
        }
    }

    fn assert_fails<T: fmt::Debug>(result: Result<T, MeasureError>, file: &Path, line: Option<usize>, part: &str) {
        let error = match result {
            Ok(figures) => panic!("must fail but measured {figures:?}"),
            Err(error) => error,
        };
        let shown = error.to_string();
        println!("{shown}");
        match &error {
            MeasureError::File { file: named, line: found, .. } => {
                assert_eq!(named, file, "{shown}");
                assert_eq!(*found, line, "{shown}");
            }
            other => panic!("not a file error: {other}"),
        }
        assert!(shown.contains(&file.display().to_string()) && shown.contains(part), "`{part}` missing from: {shown}");
    }

    // FIGURES

    #[test]
    fn tran_figures_just_past_their_limits_print_as_they_are() {
        let text = tran("tran_slow_first").to_string();
        println!("{text}");
        assert_eq!(
            text,
            "delay_ns = 2.000100e+02\n\
             delay_spread_ns = 8.010000e+00\n\
             delay_s0_ns = 2.000100e+02\n\
             delay_s1_ns = 1.960000e+02\n\
             delay_s2_ns = 1.920000e+02\n\
             kickback_uv = 1.000100e+02\n\
             idd_ua = 3.010000e+00\n"
        );
        assert!(printed(&text, "delay_ns") > DELAY_MAX_NS && printed(&text, "delay_spread_ns") > SPREAD_MAX_NS);
        assert!(printed(&text, "kickback_uv") > KICKBACK_MAX_UV && printed(&text, "idd_ua") > IDD_MAX_UA);
    }

    #[test]
    fn tran_spread_is_the_same_with_the_slow_signal_last() {
        let text = tran("tran_slow_last").to_string();
        println!("{text}");
        for (name, value) in [("delay_ns", 200.01), ("delay_spread_ns", 8.01), ("delay_s0_ns", 192.0), ("delay_s2_ns", 200.01)] {
            assert!((printed(&text, name) - value).abs() < 1e-6, "{name}: {text}");
        }
    }

    #[test]
    fn tran_balance_is_read_on_the_ideal_ramp() {
        // s / ratio of 0, 0.4 and 1.2 V on 0.1 V/us from 4 us; no row lies on 8 or 16 us
        let figures = tran("tran_slow_first");
        for (found, hand) in figures.balance_s.iter().zip([4e-6, 8e-6, 16e-6]) {
            assert!((found - hand).abs() < 1e-15, "balance {found:e} s, hand {hand:e} s");
        }
    }

    /// Each case's middle run decides nearer to one run, which carries a foreign 500 uV in the
    /// middle run's window; the kick must be read against the other.
    #[test]
    fn kick_reference_is_the_furthest_decision_in_both_orders() {
        let first = tran("tran_slow_first");
        assert_eq!(first.kick_reference, [2, 2, 0]);
        let last = tran("tran_slow_last");
        assert_eq!(last.kick_reference, [2, 0, 0]);
        for figures in [first, last] {
            assert!((figures.kickback_v * 1e6 - 100.01).abs() < 1e-6, "kickback {} uV", figures.kickback_v * 1e6);
        }
    }

    /// The reference carries 900 uV at 3.5 us, within 1 us of run 0's decision at 4.2 us but before
    /// the ramp's start at 4 us: a column step's kick, which the figure leaves out.
    #[test]
    fn the_kick_is_read_from_the_ramps_start() {
        let figures = tran("tran_step_before_ramp");
        assert_eq!(figures.kick_reference, [2, 2, 0]);
        assert!((figures.kickback_v * 1e6 - 100.01).abs() < 1e-6, "kickback {} uV", figures.kickback_v * 1e6);
    }

    #[test]
    fn a_decision_before_its_balance_prints_a_negative_delay() {
        // run 0's rising glitch inside AZ is not its decision
        let text = tran("tran_early").to_string();
        println!("{text}");
        for (name, value) in [("delay_ns", 150.0), ("delay_spread_ns", 250.0), ("delay_s0_ns", 150.0), ("delay_s1_ns", -100.0), ("kickback_uv", 30.0), ("idd_ua", 2.99)] {
            assert!((printed(&text, name) - value).abs() < 1e-6, "{name}: {text}");
        }
    }

    #[test]
    fn offset_just_past_both_limits_prints_as_it_is() {
        let plus = offset("offset_plus").to_string();
        let minus = offset("offset_minus").to_string();
        println!("{plus}{minus}");
        assert_eq!(plus, "offset_mv = 2.010000e+00\nlag_mv = 3.000000e-01\n");
        assert_eq!(minus, "offset_mv = -2.010000e+00\nlag_mv = 3.000000e-01\n");
        assert!(printed(&plus, "offset_mv") > OFFSET_MAX_MV && printed(&minus, "offset_mv") < -OFFSET_MAX_MV);
    }

    // FAILURES

    #[test]
    fn missing_files_fail() {
        let dir = case("no_such_case");
        assert_fails(measure_tran(&dir, VDD_V), &dir.join(META_FILE), None, "can't be read");
        assert_fails(measure_offset(&dir, VDD_V), &dir.join(META_FILE), None, "can't be read");
        let dir = variant("tran_early", "no_wave");
        fs::remove_file(dir.join("cmp_tran_1.txt")).unwrap();
        assert_fails(measure_tran(&dir, VDD_V), &dir.join("cmp_tran_1.txt"), None, "can't be read");
        let dir = variant("offset_plus", "no_offset_wave");
        fs::remove_file(dir.join(OFFSET_WAVE_FILE)).unwrap();
        assert_fails(measure_offset(&dir, VDD_V), &dir.join(OFFSET_WAVE_FILE), None, "can't be read");
    }

    #[test]
    fn missing_meta_names_fail() {
        let dir = variant("tran_early", "no_t_ramp");
        edit(&dir, META_FILE, |text| text.lines().filter(|l| !l.starts_with("t_ramp")).map(|l| format!("{l}\n")).collect());
        assert_fails(measure_tran(&dir, VDD_V), &dir.join(META_FILE), None, "no `t_ramp` line");
        let dir = variant("offset_plus", "no_t_down");
        edit(&dir, META_FILE, |text| text.replace("t_down = 1.800000000000e-05\n", ""));
        assert_fails(measure_offset(&dir, VDD_V), &dir.join(META_FILE), None, "no `t_down` line");
    }

    #[test]
    fn a_meta_name_given_twice_fails() {
        let dir = variant("tran_early", "ratio_twice");
        edit(&dir, META_FILE, |text| format!("{text}ratio = 5.000000000000e-01\n"));
        assert_fails(measure_tran(&dir, VDD_V), &dir.join(META_FILE), Some(8), "`ratio` is given twice (first on line 2)");
    }

    #[test]
    fn garbled_meta_lines_fail() {
        let dir = variant("tran_early", "ratio_garbled");
        edit(&dir, META_FILE, |text| text.replace("ratio = 5.000000000000e-01", "ratio = 5.0000OOe-01"));
        assert_fails(measure_tran(&dir, VDD_V), &dir.join(META_FILE), Some(2), "`5.0000OOe-01` for `ratio` is not a finite number");
        let dir = variant("tran_early", "t_ramp_garbled");
        edit(&dir, META_FILE, |text| text.replace("t_ramp = ", "t_ramp "));
        assert_fails(measure_tran(&dir, VDD_V), &dir.join(META_FILE), Some(5), "is not a `name = value` line");
        let dir = variant("tran_early", "ratio_zero");
        edit(&dir, META_FILE, |text| text.replace("ratio = 5.000000000000e-01", "ratio = 0"));
        assert_fails(measure_tran(&dir, VDD_V), &dir.join(META_FILE), Some(2), "not a positive Cr/Cc");
        let dir = variant("offset_plus", "meta_cut");
        edit(&dir, META_FILE, |text| text.trim_end().to_string());
        assert_fails(measure_offset(&dir, VDD_V), &dir.join(META_FILE), Some(5), "no line end");
    }

    #[test]
    fn signals_must_run_from_zero_and_be_two_or_more() {
        let dir = variant("tran_early", "one_signal");
        edit(&dir, META_FILE, |text| text.replace("signal_1 = 5.000000000000e-01\n", ""));
        assert_fails(measure_tran(&dir, VDD_V), &dir.join(META_FILE), None, "1 signal line(s) from signal_0 on; at least two needed");
        let dir = variant("tran_early", "signal_gap");
        edit(&dir, META_FILE, |text| text.replace("signal_1 =", "signal_2 ="));
        assert_fails(measure_tran(&dir, VDD_V), &dir.join(META_FILE), Some(7), "`signal_2` is out of sequence");
    }

    #[test]
    fn cut_short_waveforms_fail() {
        let dir = variant("tran_early", "cut_mid_line");
        edit(&dir, "cmp_tran_1.txt", |text| text[..text.len() - 5].to_string());
        let lines = fs::read_to_string(dir.join("cmp_tran_1.txt")).unwrap().lines().count();
        assert_fails(measure_tran(&dir, VDD_V), &dir.join("cmp_tran_1.txt"), Some(lines), "no line end");
        let dir = variant("tran_early", "last_row_lost");
        edit(&dir, "cmp_tran_1.txt", |text| text.lines().take(text.lines().count() - 1).map(|l| format!("{l}\n")).collect());
        assert_fails(measure_tran(&dir, VDD_V), &dir.join("cmp_tran_1.txt"), None, "cut short");
        let dir = variant("offset_plus", "garbled_row");
        edit(&dir, OFFSET_WAVE_FILE, |text| text.replacen("1.502290000000e+00", "1.5O2290000000e+00", 1));
        assert_fails(measure_offset(&dir, VDD_V), &dir.join(OFFSET_WAVE_FILE), Some(14), "not a finite number");
    }

    #[test]
    fn no_decision_fails() {
        let dir = variant("tran_early", "no_decision");
        edit(&dir, "cmp_tran_1.txt", set_column(1, |time, out| if time > 2e-6 { 0.0 } else { out }));
        assert_fails(measure_tran(&dir, VDD_V), &dir.join("cmp_tran_1.txt"), None, "never rises through 1.65 V after t_az_end");
        // the fine sweep without a decision reads the coarse sweep's set-up, which this case lacks
        let dir = variant("offset_plus", "no_rise");
        edit(&dir, OFFSET_WAVE_FILE, set_column(2, |time, out| if time > 7e-6 { 0.0 } else { out }));
        assert_fails(measure_offset(&dir, VDD_V), &dir.join(META_FILE), None, "coarse_up");
    }

    /// offset_plus with its own sweep also written as the coarse one (amplitude 0.5 V).
    fn with_coarse(name: &str) -> PathBuf {
        let dir = variant("offset_plus", name);
        fs::copy(dir.join(OFFSET_WAVE_FILE), dir.join(COARSE_WAVE_FILE)).unwrap();
        edit(&dir, META_FILE, |text| format!("{text}coarse_up = 8.000000000000e-06\ncoarse_down = 1.800000000000e-05\ncoarse_amp = 5.000000000000e-01\n"));
        dir
    }

    #[test]
    fn a_fine_sweep_without_a_decision_falls_back_on_the_coarse_one() {
        // the fine sweep never falls: the coarse one gives offset_plus's 2.01 mV, with a note
        let dir = with_coarse("coarse_fallback");
        edit(&dir, OFFSET_WAVE_FILE, set_column(2, |time, out| if time > 20e-6 { 3.3 } else { out }));
        let text = measure_offset(&dir, VDD_V).unwrap().to_string();
        assert!((printed(&text, "offset_mv") - 2.01).abs() < 1e-6, "{text}");
        assert!(text.contains("note: v(out) never falls through 1.65 V in the fine sweep"), "{text}");
    }

    #[test]
    fn no_decision_in_either_sweep_gives_the_amplitude_with_the_missing_decisions_sign() {
        // no fall in either sweep: the fall lies below the sweep, -500 mV
        let dir = with_coarse("no_fall_anywhere");
        for file in [OFFSET_WAVE_FILE, COARSE_WAVE_FILE] {
            edit(&dir, file, set_column(2, |time, out| if time > 20e-6 { 3.3 } else { out }));
        }
        let text = measure_offset(&dir, VDD_V).unwrap().to_string();
        assert_eq!(printed(&text, "offset_mv"), -500.0, "{text}");
        assert!(!text.contains("lag_mv"), "{text}");
        // no rise in either: the rise lies above the sweep, +500 mV
        let dir = with_coarse("no_rise_anywhere");
        for file in [OFFSET_WAVE_FILE, COARSE_WAVE_FILE] {
            edit(&dir, file, set_column(2, |time, out| if time > 7e-6 { 0.0 } else { out }));
        }
        assert_eq!(printed(&measure_offset(&dir, VDD_V).unwrap().to_string(), "offset_mv"), 500.0);
        // OUT high throughout the sweeps: every decision lies below them, -500 mV
        let dir = with_coarse("out_high_throughout");
        for file in [OFFSET_WAVE_FILE, COARSE_WAVE_FILE] {
            edit(&dir, file, set_column(2, |time, out| if time > 2.9e-6 { 3.3 } else { out }));
        }
        assert_eq!(printed(&measure_offset(&dir, VDD_V).unwrap().to_string(), "offset_mv"), -500.0);
        // the coarse file missing fails, naming it
        let dir = with_coarse("coarse_missing");
        edit(&dir, OFFSET_WAVE_FILE, set_column(2, |time, out| if time > 7e-6 { 0.0 } else { out }));
        fs::remove_file(dir.join(COARSE_WAVE_FILE)).unwrap();
        assert_fails(measure_offset(&dir, VDD_V), &dir.join(COARSE_WAVE_FILE), None, "can't be read");
    }

    #[test]
    fn kick_without_a_distant_decision_fails() {
        let dir = variant("tran_early", "decisions_near");
        fs::copy(dir.join("cmp_tran_0.txt"), dir.join("cmp_tran_1.txt")).unwrap();
        assert_fails(measure_tran(&dir, VDD_V), &dir.join("cmp_tran_0.txt"), None, "no run without a decision near");
    }
}
