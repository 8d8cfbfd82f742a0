use super::adc::{AdcModel, Shape};
use super::estimate::{estimate, inl_error, peak_error};
use super::ramp::{histogram, transition_times, RampPair, RampShape};
use crate::spec::SpecError;
use rand::SeedableRng;
use rand::rngs::StdRng;
use std::path::Path;
use toml::{Table, Value};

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
}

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
    pub fn meets(&self, case: &Case) -> bool {
        self.inl_error <= case.inl_error_max && self.peak_error <= case.peak_error_max
    }
}

const ADC_KEYS: [&str; 4] = ["bits", "shape", "inl_lsb", "seed"];
const RAMP_KEYS: [&str; 8] = ["shape", "terms", "nonlinearity_pct", "offset_pct", "noise_lsb", "samples_per_code", "margin_lsb", "seed"];
const SEIR_KEYS: [&str; 1] = ["basis"];
const EXPECT_KEYS: [&str; 3] = ["inl_error_lsb_max", "peak_error_lsb_max", "miss"];

struct Reader<'a> {
    file: &'a Path,
}

impl Reader<'_> {
    fn error(&self, key: &str, value: &str, reason: impl Into<String>) -> SpecError {
        SpecError { file: self.file.to_path_buf(), key: key.into(), value: value.into(), reason: reason.into() }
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
        let root: Table = text.parse().map_err(|e: toml::de::Error| {
            let line = e.span().map_or(0, |span| text[..span.start].lines().count().max(1));
            r.error(&format!("(line {line})"), "(not TOML)", e.message().trim().to_string())
        })?;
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
        let offset_pct = positive("ramp", ramp, "offset_pct")?;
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
        let name = path.file_stem().map_or("case".into(), |s| s.to_string_lossy().into_owned());
        Ok(Case { name, bits: bits as u32, shape, inl_lsb, ramp: ramp_shape, offset_pct, noise_lsb, samples_per_code, margin_lsb, seed, basis, inl_error_max, peak_error_max, miss })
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
