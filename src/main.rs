use clap::{Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "azuslope", about = "Sizing tool for the SG13G2 ramp generator")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Size every block of a specification and write its views under build/
    Build {
        spec: PathBuf,
        #[arg(long, default_value = "build")]
        out: PathBuf,
    },
    /// Sweep sg13_hv_nmos and sg13_hv_pmos at every process corner and write the gm/ID tables
    Characterise {
        #[arg(long, default_value = "data")]
        out: PathBuf,
        /// ngspice processes at a time (default: available cores)
        #[arg(long)]
        jobs: Option<usize>,
        /// Rebuild the tables into build/characterise-check and compare them with --out (within 1%)
        #[arg(long)]
        check: bool,
    },
    /// Write the OTA's sizing report: sizes, area, predicted against simulated per corner, and the
    /// extracted figures of the last signoff run (which must have judged the committed netlist)
    Report {
        spec: PathBuf,
        #[arg(long, default_value = "docs/ota.md")]
        out: PathBuf,
        #[arg(long, default_value = "build/signoff/rampgen")]
        signoff: PathBuf,
    },
    /// Write the ramp generator's datasheet from the last signoff run of CONFIG: every row at every
    /// point with its value, limit, margin and the netlist it was judged on
    Datasheet {
        config: PathBuf,
        #[arg(long, default_value = "docs/rampgen.md")]
        out: PathBuf,
        #[arg(long, default_value = "build/signoff/rampgen")]
        signoff: PathBuf,
        /// The specification the layout was drawn from, for the area by part
        #[arg(long, default_value = "specs/rampgen.toml")]
        spec: PathBuf,
        /// The report of `make rules`
        #[arg(long, default_value = "build/rules/rules.txt")]
        rules: PathBuf,
    },
    /// Write the crossing study's document from a `signoff sim` run of CONFIG in DIR (its spec folder)
    Crossings {
        config: PathBuf,
        dir: PathBuf,
        #[arg(long, default_value = "docs/crossings.md")]
        out: PathBuf,
    },
    /// SEIR on the paper's setup (Section IV) and its INL sweep, beside the paper's figures
    Paper {
        /// Print the sampling and solve times of each run
        #[arg(long)]
        time: bool,
    },
    /// Run SEIR on a case file (a column-ADC model and its ramp pair) and print its errors; with
    /// --ramps, on ramps 1 and 2 of a seir bench run in DIR instead of the case's own ramps
    Seir {
        case: PathBuf,
        #[arg(long)]
        ramps: Option<PathBuf>,
        /// Supply voltage in V; digital inputs are read against vdd/2 (default: $SIGNOFF_VDD)
        #[arg(long)]
        vdd: Option<f64>,
        /// Noise seed in place of the case's own (ramp.seed)
        #[arg(long)]
        seed: Option<u64>,
    },
    /// Write the layers and rules that rules/measure.py reads, from src/tech
    RulesTable {
        #[arg(long, default_value = "rules/sg13g2.py")]
        out: PathBuf,
    },
    /// Read a bench run's wrdata files in DIR and print its figures as `name = value` (bench: ramp,
    /// cmp_tran, cmp_offset)
    Measure {
        bench: String,
        dir: PathBuf,
        /// Supply voltage in V; digital inputs are read against vdd/2 (default: $SIGNOFF_VDD)
        #[arg(long)]
        vdd: Option<f64>,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Build { spec, out } => azuslope::build::build_any(&spec, &out).map(|report| print!("{report}")),
        Command::Characterise { out, jobs, check } => {
            let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
            if check {
                azuslope::device::check::check(&out, jobs).map(|report| print!("{report}"))
            } else {
                azuslope::device::characterise::characterise(&out, &azuslope::device::characterise::work_dir(), jobs)
                    .map(|report| print!("{report}"))
            }
        }
        Command::Report { spec, out, signoff } => azuslope::report::write_ota(&spec, &out, &signoff, std::path::Path::new("build/report")),
        Command::Datasheet { config, out, signoff, spec, rules } => azuslope::datasheet::write(&config, &out, &signoff, &spec, &rules),
        Command::Crossings { config, dir, out } => azuslope::crossings::write(&config, &dir, &out),
        Command::Paper { time } => azuslope::seir::paper::report(time).map(|report| print!("{report}")).map_err(Into::into),
        Command::Seir { case, ramps: None, seed, .. } => seir_case(&case, seed),
        Command::Seir { case, ramps: Some(dir), vdd, seed } => seir_ramps(&case, &dir, vdd, seed),
        Command::RulesTable { out } => std::fs::write(&out, azuslope::tech::script::rules_module()).map_err(|e| format!("{}: {e}", out.display()).into()),
        Command::Measure { bench, dir, vdd } => {
            azuslope::measure::measure(&bench, &dir, vdd).map(|report| print!("{report}")).map_err(Into::into)
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("azuslope: {error}");
            ExitCode::FAILURE
        }
    }
}

fn seir_case(path: &std::path::Path, seed: Option<u64>) -> Result<(), Box<dyn std::error::Error>> {
    let case = azuslope::seir::case::Case::load(path)?;
    let case = match seed {
        Some(seed) => case.with_seed(seed),
        None => case,
    };
    let outcome = case.run().map_err(|e| format!("{}: {e}", path.display()))?;
    println!("seed = {}", case.seed);
    println!("inl_true_lsb = {}", outcome.inl_true_peak);
    println!("inl_err_lsb = {}", outcome.inl_error);
    println!("inl_peak_err_lsb = {}", outcome.peak_error);
    println!("delta_lsb = {}", outcome.delta_lsb);
    println!("delta_est_lsb = {}", outcome.delta_est_lsb);
    println!("equations = {}", outcome.equations);
    Ok(())
}

fn seir_ramps(path: &std::path::Path, dir: &std::path::Path, vdd: Option<f64>, seed: Option<u64>) -> Result<(), Box<dyn std::error::Error>> {
    use azuslope::measure::{supply_v, SUPPLY_ENV};
    let case = azuslope::seir::case::Case::load(path)?;
    let case = match seed {
        Some(seed) => case.with_seed(seed),
        None => case,
    };
    let vdd_v = supply_v(vdd, std::env::var(SUPPLY_ENV).ok())?;
    let ramps = azuslope::seir::simulated::SimulatedRamps::read(dir, vdd_v)?;
    let outcome = azuslope::seir::simulated::run(&case, &ramps).map_err(|e| format!("{}: {e}", dir.display()))?;
    std::fs::write(dir.join(azuslope::seir::simulated::INL_FILE), outcome.inl_table())?;
    print!("{}", outcome.report());
    Ok(())
}
