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
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match cli.command {
        Command::Build { spec, out } => azuslope::build::build(&spec, &out).map(|report| print!("{report}")),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("azuslope: {error}");
            ExitCode::FAILURE
        }
    }
}
