use super::adc::{AdcModel, Shape};
use super::estimate::{estimate, inl_error, peak_error};
use super::ramp::{histogram, transition_times, RampPair, RampShape};
use crate::spec::SpecError;
use rand::SeedableRng;
use rand::rngs::StdRng;
use std::path::Path;
use toml::{Table, Value};

/// The median and the largest of a figure over several seeds; a NaN or no figure fails.
pub fn median_and_worst(values: &[f64]) -> Result<(f64, f64), String> {
    if values.is_empty() {
        return Err("no figures".into());
    }
    if let Some(k) = values.iter().position(|v| !v.is_finite()) {
        return Err(format!("figure {k} is {}", values[k]));
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let n = sorted.len();
    let median = if n % 2 == 1 { sorted[n / 2] } else { 0.5 * (sorted[n / 2 - 1] + sorted[n / 2]) };
    Ok((median, sorted[n - 1]))
}

fn held_seeds(own: u64) -> Vec<u64> {
    std::iter::once(own).chain(MORE_SEEDS.into_iter().filter(|s| *s != own)).collect()
}

/// The offset between the ramps must be at least one LSB of the converter (T_{N-2} - T_0 is
/// 2^bits - 2 LSB) and at most half its full scale.
pub fn offset_in_range(bits: u32, offset_pct: f64) -> Result<(), String> {
    let one_lsb_pct = 100.0 / ((1u64 << bits) - 2) as f64;
    if !(offset_pct >= one_lsb_pct) {
        return Err(format!("below one LSB of the {bits}-bit case ({one_lsb_pct:.6} % of full scale)"));
    }
    if !(offset_pct <= OFFSET_MAX_PCT) {
        return Err(format!("above {OFFSET_MAX_PCT} % of full scale"));
    }
    Ok(())
}

/// The key (section.key) and value text of line `line` (from 1), or of the key whose list, opened on
/// a line above, runs over it. None where the line holds no key, as in a garbled table header.
fn key_above(lines: &[&str], line: usize) -> Option<(String, String)> {
    let at = line.checked_sub(1).filter(|i| *i < lines.len())?;
    let code = |i: usize| lines[i].split('#').next().unwrap_or("");
    // a table header, garbled or not, and not a list's next line
    let header = |i: usize| code(i).trim_start().strip_prefix('[').and_then(|rest| rest.trim_start().chars().next()).is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    let key_line = |i: usize| {
        let (key, value) = code(i).split_once('=')?;
        let key = key.trim().trim_matches('"');
        let bare = !key.is_empty() && key.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '-');
        bare.then(|| (key.to_string(), value.trim().to_string()))
    };
    let open_list = |value: &str| value.matches('[').count() > value.matches(']').count();

    let mut found = None;
    for i in (0..=at).rev() {
        if header(i) {
            break;
        }
        if let Some((key, value)) = key_line(i) {
            if i == at || open_list(&value) {
                found = Some((key, value));
            }
            break;
        }
    }
    let (key, value) = found?;
    let section = (0..at).rev().find(|&i| header(i)).map(|i| code(i).trim().trim_start_matches('[').trim_end_matches(']').trim().to_string());
    let value = if value.is_empty() { "(empty)".to_string() } else { value };
    Some((section.map_or(key.clone(), |s| format!("{s}.{key}")), value))
}

/// A column-ADC model and the ramp pair it is tested on, as a case file holds them.
#[derive(Clone, Debug)]
pub struct Case {
    pub name: String,
    pub bits: u32,
    pub shape: Shape,
    pub inl_lsb: f64,
    pub ramp: RampShape,
    pub offset_pct: f64,
    pub noise_lsb: f64,
    pub samples_per_code: u64,
    pub margin_lsb: f64,
    pub seed: u64,
    pub basis: usize,
    pub inl_error_max: f64,
    pub peak_error_max: f64,
    /// Why the case is a listed miss: it misses its band and stays in, and the test does not fail on it
    pub miss: Option<String>,
    /// The noise seeds on which it misses, listed with `miss`
    pub miss_seeds: Vec<u64>,
}

/// Noise seeds that every case is held on besides its own (ramp.seed).
pub const MORE_SEEDS: [u64; 4] = [1, 2, 3, 4];

/// What SEIR made of a case.
#[derive(Clone, Debug)]
pub struct Outcome {
    pub inl_true_peak: f64,
    pub inl_error: f64,
    pub peak_error: f64,
    pub delta_lsb: f64,
    pub delta_est_lsb: f64,
    pub equations: usize,
}

impl Outcome {
    /// Both figures at or under their bands; a NaN never meets.
    pub fn meets(&self, case: &Case) -> bool {
        self.inl_error <= case.inl_error_max && self.peak_error <= case.peak_error_max
    }
}

/// How a case stood on its seeds against the misses its file lists.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Standing {
    /// Seeds on which it misses its band
    pub missed: Vec<u64>,
    /// Seeds on which it misses without being listed
    pub unlisted: Vec<u64>,
    /// Seeds listed as a miss on which it now meets its band (a stale miss)
    pub stale: Vec<u64>,
}

const ADC_KEYS: [&str; 4] = ["bits", "shape", "inl_lsb", "seed"];
const RAMP_KEYS: [&str; 8] = ["shape", "terms", "nonlinearity_pct", "offset_pct", "noise_lsb", "samples_per_code", "margin_lsb", "seed"];
const SEIR_KEYS: [&str; 1] = ["basis"];
const EXPECT_KEYS: [&str; 4] = ["inl_error_lsb_max", "peak_error_lsb_max", "miss", "miss_seeds"];
const OFFSET_MAX_PCT: f64 = 50.0;

struct Reader<'a> {
    file: &'a Path,
}

impl Reader<'_> {
    fn error(&self, key: &str, value: &str, reason: impl Into<String>) -> SpecError {
        SpecError { file: self.file.to_path_buf(), key: key.into(), value: value.into(), reason: reason.into() }
    }

    /// A TOML error names the key whose value it lies in, where it lies in one, and its line.
    fn syntax_error(&self, text: &str, e: &toml::de::Error) -> SpecError {
        let lines: Vec<&str> = text.lines().collect();
        let line = e.span().map_or(1, |span| text[..span.start.min(text.len())].matches('\n').count() + 1);
        let message = e.message().trim();
        match key_above(&lines, line) {
            Some((key, value)) => self.error(&key, &value, format!("line {line}: not TOML: {message}")),
            None => self.error(&format!("(line {line})"), "(not TOML)", message),
        }
    }

    fn table<'t>(&self, root: &'t Table, name: &str, keys: &[&str]) -> Result<&'t Table, SpecError> {
        let table = match root.get(name) {
            Some(Value::Table(t)) => t,
            Some(other) => return Err(self.error(name, &other.to_string(), "must be a table")),
            None => return Err(self.error(name, "(missing)", "the case needs this table")),
        };
        if let Some(key) = table.keys().find(|k| !keys.contains(&k.as_str())) {
            return Err(self.error(&format!("{name}.{key}"), &table[key].to_string(), format!("unknown key (known: {})", keys.join(", "))));
        }
        Ok(table)
    }

    fn number(&self, table: &Table, section: &str, key: &str) -> Result<f64, SpecError> {
        let path = format!("{section}.{key}");
        match table.get(key) {
            Some(Value::Float(v)) if v.is_finite() => Ok(*v),
            Some(Value::Integer(v)) => Ok(*v as f64),
            Some(other) => Err(self.error(&path, &other.to_string(), "must be a finite number")),
            None => Err(self.error(&path, "(missing)", "required")),
        }
    }

    fn count(&self, table: &Table, section: &str, key: &str) -> Result<u64, SpecError> {
        let path = format!("{section}.{key}");
        match table.get(key) {
            Some(Value::Integer(v)) if *v >= 0 => Ok(*v as u64),
            Some(other) => Err(self.error(&path, &other.to_string(), "must be a whole number of at least 0")),
            None => Err(self.error(&path, "(missing)", "required")),
        }
    }

    fn text<'t>(&self, table: &'t Table, section: &str, key: &str) -> Result<&'t str, SpecError> {
        let path = format!("{section}.{key}");
        match table.get(key) {
            Some(Value::String(v)) => Ok(v),
            Some(other) => Err(self.error(&path, &other.to_string(), "must be a string")),
            None => Err(self.error(&path, "(missing)", "required")),
        }
    }
}

impl Case {
    pub fn load(path: &Path) -> Result<Case, SpecError> {
        let r = Reader { file: path };
        let text = std::fs::read_to_string(path).map_err(|e| r.error("(file)", "(not read)", format!("can't read: {e}")))?;
        let root: Table = text.parse().map_err(|e: toml::de::Error| r.syntax_error(&text, &e))?;
        if let Some(key) = root.keys().find(|k| !["adc", "ramp", "seir", "expect"].contains(&k.as_str())) {
            return Err(r.error(key, &root[key].to_string(), "unknown table (known: adc, ramp, seir, expect)"));
        }
        let adc = r.table(&root, "adc", &ADC_KEYS)?;
        let ramp = r.table(&root, "ramp", &RAMP_KEYS)?;
        let seir = r.table(&root, "seir", &SEIR_KEYS)?;
        let expect = r.table(&root, "expect", &EXPECT_KEYS)?;

        let bits = r.count(adc, "adc", "bits")?;
        if !(3..=20).contains(&bits) {
            return Err(r.error("adc.bits", &bits.to_string(), "from 3 to 20"));
        }
        let shape_name = r.text(adc, "adc", "shape")?;
        let adc_seed = adc.contains_key("seed").then(|| r.count(adc, "adc", "seed")).transpose()?;
        let shape = Shape::parse(shape_name, adc_seed).map_err(|reason| r.error("adc.shape", &format!("{shape_name:?}"), reason))?;
        let inl_lsb = r.number(adc, "adc", "inl_lsb")?;
        if inl_lsb < 0.0 {
            return Err(r.error("adc.inl_lsb", &inl_lsb.to_string(), "at least 0"));
        }

        let ramp_shape = match r.text(ramp, "ramp", "shape")? {
            "sine" => {
                let terms = match ramp.get("terms") {
                    Some(Value::Array(items)) => items
                        .iter()
                        .map(|item| match item.as_array().map(|pair| pair.as_slice()) {
                            Some([Value::Integer(j), c]) if *j >= 1 && c.as_float().or(c.as_integer().map(|i| i as f64)).is_some() => {
                                Ok((*j as u32, c.as_float().or(c.as_integer().map(|i| i as f64)).unwrap()))
                            }
                            _ => Err(r.error("ramp.terms", &item.to_string(), "each term is [j, amplitude] with j >= 1")),
                        })
                        .collect::<Result<Vec<_>, _>>()?,
                    Some(other) => return Err(r.error("ramp.terms", &other.to_string(), "must be a list of [j, amplitude]")),
                    None => return Err(r.error("ramp.terms", "(missing)", "required for a sine ramp")),
                };
                RampShape::Sine { terms }
            }
            "exponential" => {
                let pct = r.number(ramp, "ramp", "nonlinearity_pct")?;
                RampShape::exponential(pct).map_err(|reason| r.error("ramp.nonlinearity_pct", &pct.to_string(), reason))?
            }
            other => return Err(r.error("ramp.shape", &format!("{other:?}"), "sine or exponential")),
        };
        let positive = |section: &str, table: &Table, key: &str| -> Result<f64, SpecError> {
            let v = r.number(table, section, key)?;
            if v <= 0.0 {
                return Err(r.error(&format!("{section}.{key}"), &v.to_string(), "must be above 0"));
            }
            Ok(v)
        };
        let offset_pct = r.number(ramp, "ramp", "offset_pct")?;
        offset_in_range(bits as u32, offset_pct).map_err(|reason| r.error("ramp.offset_pct", &format!("{offset_pct:?}"), reason))?;
        let noise_lsb = r.number(ramp, "ramp", "noise_lsb")?;
        if noise_lsb < 0.0 {
            return Err(r.error("ramp.noise_lsb", &noise_lsb.to_string(), "at least 0"));
        }
        let samples_per_code = r.count(ramp, "ramp", "samples_per_code")?;
        if samples_per_code == 0 {
            return Err(r.error("ramp.samples_per_code", "0", "at least 1"));
        }
        let margin_lsb = r.number(ramp, "ramp", "margin_lsb")?;
        if margin_lsb < 0.0 {
            return Err(r.error("ramp.margin_lsb", &margin_lsb.to_string(), "at least 0"));
        }
        let seed = r.count(ramp, "ramp", "seed")?;
        let basis = r.count(seir, "seir", "basis")? as usize;
        if basis == 0 {
            return Err(r.error("seir.basis", "0", "at least 1"));
        }
        let inl_error_max = positive("expect", expect, "inl_error_lsb_max")?;
        let peak_error_max = positive("expect", expect, "peak_error_lsb_max")?;
        let miss = expect.contains_key("miss").then(|| r.text(expect, "expect", "miss").map(String::from)).transpose()?;
        let miss_seeds = match expect.get("miss_seeds") {
            Some(Value::Array(items)) => items
                .iter()
                .map(|item| match item {
                    Value::Integer(v) if *v >= 0 => Ok(*v as u64),
                    other => Err(r.error("expect.miss_seeds", &other.to_string(), "each seed is a whole number of at least 0")),
                })
                .collect::<Result<Vec<_>, _>>()?,
            Some(other) => return Err(r.error("expect.miss_seeds", &other.to_string(), "must be a list of seeds")),
            None => Vec::new(),
        };
        let seeds = held_seeds(seed);
        let listed = expect.get("miss_seeds").map_or("(missing)".into(), |v| v.to_string());
        if miss.is_some() && miss_seeds.is_empty() {
            return Err(r.error("expect.miss_seeds", &listed, "a listed miss names the seeds on which it misses"));
        }
        if miss.is_none() && !miss_seeds.is_empty() {
            return Err(r.error("expect.miss", "(missing)", "seeds listed in expect.miss_seeds need the reason for the miss"));
        }
        if let Some(stray) = miss_seeds.iter().find(|s| !seeds.contains(s)) {
            return Err(r.error("expect.miss_seeds", &listed, format!("seed {stray} is not one the case is held on ({seeds:?})")));
        }
        if let Some(k) = (1..miss_seeds.len()).find(|&k| miss_seeds[..k].contains(&miss_seeds[k])) {
            return Err(r.error("expect.miss_seeds", &listed, format!("seed {} is listed twice", miss_seeds[k])));
        }
        let name = path.file_stem().map_or("case".into(), |s| s.to_string_lossy().into_owned());
        Ok(Case {
            name,
            bits: bits as u32,
            shape,
            inl_lsb,
            ramp: ramp_shape,
            offset_pct,
            noise_lsb,
            samples_per_code,
            margin_lsb,
            seed,
            basis,
            inl_error_max,
            peak_error_max,
            miss,
            miss_seeds,
        })
    }

    /// The noise seeds the case is held on: its own, then MORE_SEEDS.
    pub fn seeds(&self) -> Vec<u64> {
        held_seeds(self.seed)
    }

    /// The same case with another noise seed.
    pub fn with_seed(&self, seed: u64) -> Case {
        Case { seed, ..self.clone() }
    }

    /// Where the case missed its band among `results` (seed and outcome), and how that compares
    /// with the seeds its file lists as misses. Every listed seed must be among the results.
    pub fn standing(&self, results: &[(u64, Outcome)]) -> Result<Standing, String> {
        if let Some(seed) = self.miss_seeds.iter().find(|s| !results.iter().any(|(run, _)| run == *s)) {
            return Err(format!("{}: seed {seed} is listed as a miss but was not run", self.name));
        }
        let mut standing = Standing::default();
        for (seed, outcome) in results {
            let listed = self.miss_seeds.contains(seed);
            match (outcome.meets(self), listed) {
                (false, true) => standing.missed.push(*seed),
                (false, false) => {
                    standing.missed.push(*seed);
                    standing.unlisted.push(*seed);
                }
                (true, true) => standing.stale.push(*seed),
                (true, false) => {}
            }
        }
        Ok(standing)
    }

    /// Samples both ramps through the model, runs SEIR and compares its INL with the model's.
    pub fn run(&self) -> Result<Outcome, String> {
        let adc = AdcModel::new(self.bits, self.shape, self.inl_lsb)?;
        let pair = RampPair::for_adc(&adc, self.ramp.clone(), self.offset_pct, self.margin_lsb)?;
        let samples = (self.samples_per_code << self.bits) as usize;
        let mut rng = StdRng::seed_from_u64(self.seed);
        let t1 = transition_times(&histogram(&adc, |t| pair.v1(t), samples, self.noise_lsb, &mut rng));
        let t2 = transition_times(&histogram(&adc, |t| pair.v2(t), samples, self.noise_lsb, &mut rng));
        let found = estimate(&t1, &t2, self.basis)?;
        let truth = adc.inl();
        Ok(Outcome {
            inl_true_peak: truth.iter().map(|v| v.abs()).fold(0.0, f64::max),
            inl_error: inl_error(&found.inl, &truth)?,
            peak_error: peak_error(&found.inl, &truth)?,
            delta_lsb: pair.delta,
            delta_est_lsb: found.delta * pair.span,
            equations: found.equations,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case() -> Case {
        Case::load(Path::new("tests/cases/seir/bow_8bit_1lsb.toml")).unwrap()
    }

    fn outcome(inl_error: f64, peak_error: f64) -> Outcome {
        Outcome { inl_true_peak: 1.0, inl_error, peak_error, delta_lsb: 2.54, delta_est_lsb: 2.54, equations: 250 }
    }

    #[test]
    fn meets_at_its_bands_and_not_past_them() {
        let case = case();
        assert_eq!((case.inl_error_max, case.peak_error_max), (0.7, 0.3));
        assert!(outcome(0.699, 0.299).meets(&case));
        assert!(outcome(0.7, 0.3).meets(&case));
        assert!(!outcome(0.701, 0.299).meets(&case));
        assert!(!outcome(0.699, 0.301).meets(&case));
        // one figure inside and one past, both ways round
        assert!(!outcome(0.1, 0.31).meets(&case));
        assert!(!outcome(0.71, 0.1).meets(&case));
    }

    #[test]
    fn a_nan_never_meets() {
        let case = case();
        assert!(!outcome(f64::NAN, 0.1).meets(&case));
        assert!(!outcome(0.1, f64::NAN).meets(&case));
        assert!(!outcome(f64::NAN, f64::NAN).meets(&case));
        let mut banded = case.clone();
        banded.inl_error_max = f64::NAN;
        assert!(!outcome(0.1, 0.1).meets(&banded));
    }

    #[test]
    fn standing_finds_unlisted_and_stale_misses() {
        let mut case = case();
        case.miss = Some("misses on seed 2".into());
        case.miss_seeds = vec![2];
        let results = |second: Outcome, third: Outcome| vec![(1, outcome(0.4, 0.1)), (2, second), (3, third)];

        // seed 2 misses as listed
        let standing = case.standing(&results(outcome(0.4, 0.42), outcome(0.4, 0.1))).unwrap();
        assert_eq!(standing, Standing { missed: vec![2], unlisted: vec![], stale: vec![] });
        // seed 2 meets now: a stale miss
        let standing = case.standing(&results(outcome(0.4, 0.2), outcome(0.4, 0.1))).unwrap();
        assert_eq!(standing, Standing { missed: vec![], unlisted: vec![], stale: vec![2] });
        // seed 3 misses as well, unlisted; a NaN is a miss
        let standing = case.standing(&results(outcome(0.4, 0.42), outcome(f64::NAN, 0.1))).unwrap();
        assert_eq!(standing, Standing { missed: vec![2, 3], unlisted: vec![3], stale: vec![] });
        // a listed seed that was not run
        let err = case.standing(&[(1, outcome(0.4, 0.1))]).unwrap_err();
        assert!(err.contains("seed 2 is listed as a miss but was not run"), "{err}");
    }

    #[test]
    fn every_case_is_held_on_its_own_seed_and_four_more() {
        let case = case();
        assert_eq!(case.seeds(), vec![20261223, 1, 2, 3, 4]);
        assert_eq!(case.with_seed(2).seeds(), vec![2, 1, 3, 4]);
        assert_eq!(case.with_seed(2).seed, 2);
    }

    #[test]
    fn offset_from_one_lsb_to_half_the_full_scale() {
        // 8 bits: one LSB is 100 / 254 = 0.393701 % of the 254 LSB full scale
        assert!(offset_in_range(8, 0.3938).is_ok());
        assert!(offset_in_range(8, 0.3937).unwrap_err().contains("below one LSB of the 8-bit case"));
        assert!(offset_in_range(8, 50.0).is_ok());
        assert!(offset_in_range(8, 50.001).unwrap_err().contains("above 50 %"));
        // 16 bits: 0.0015259 %
        assert!(offset_in_range(16, 0.00153).is_ok());
        assert!(offset_in_range(16, 0.00152).is_err());
        assert!(offset_in_range(8, f64::NAN).is_err());
    }

    #[test]
    fn median_and_worst_in_any_order() {
        assert_eq!(median_and_worst(&[0.3, 0.1, 0.5, 0.2, 0.4]).unwrap(), (0.3, 0.5));
        assert_eq!(median_and_worst(&[0.4, 0.2, 0.5, 0.1, 0.3]).unwrap(), (0.3, 0.5));
        assert_eq!(median_and_worst(&[0.5, 0.4, 0.3, 0.2, 0.1]).unwrap(), (0.3, 0.5));
        assert_eq!(median_and_worst(&[0.25, 0.75, 0.5, 0.125]).unwrap(), (0.375, 0.75));
        assert!(median_and_worst(&[]).is_err());
        assert!(median_and_worst(&[0.1, f64::NAN, 0.3]).unwrap_err().contains("figure 1 is NaN"));
    }

    #[test]
    fn a_syntax_error_names_the_key_it_lies_in() {
        let lines = ["[adc]", "bits = 8", "", "[ramp]", "terms = [[1, 0.01],", "  [2, -0.0x4]]", "offset_pct = 1.0.0 # one", "seed 1", "[seir"];
        assert_eq!(key_above(&lines, 7), Some(("ramp.offset_pct".into(), "1.0.0".into())));
        assert_eq!(key_above(&lines, 6), Some(("ramp.terms".into(), "[[1, 0.01],".into())));
        assert_eq!(key_above(&lines, 2), Some(("adc.bits".into(), "8".into())));
        // a line with no key, or a garbled header, names no key
        assert_eq!(key_above(&lines, 8), None);
        assert_eq!(key_above(&lines, 9), None);
        assert_eq!(key_above(&lines, 3), None);
        assert_eq!(key_above(&lines, 10), None);
    }
}
