use super::{markdown_of, rules_section, Failure};
use crate::signoff::config::{significant, Config};
use crate::signoff::run::Run;
use crate::sizing::comparator::{size, tables_for, CmpPrediction};
use crate::spec::comparator::ComparatorSpec;
use std::fmt::Write as _;
use std::path::Path;

/// The bench by which a configuration is the comparator's.
pub const TRAN_BENCH: &str = "cmp_tran";

/// True for the comparator's configuration (one that runs cmp_tran).
pub fn is_comparator(config: &Config) -> bool {
    config.benches.iter().any(|bench| bench == TRAN_BENCH)
}

const DESIGN: &str = "The column comparator of a 10-bit single-slope converter compares the column line
with the shared ramp VRAMP through two input capacitors, Cc from the column and Cr from VRAMP, on
one node X, the gate of one side of a PMOS pair; the other side's gate Y holds its level on a plate
of the same size. With the pixel in reset, AZ ties each gate to its own drain and the second
stage's PMOS gate to its output, so the decision comes when the changes since AZ balance:
Cr x (VRAMP's rise) = Cc x (the column's fall). The output NOR holds OUT low during AZ. The bias
comes on VBP from a PMOS diode outside the cell, shared by the columns. The table gives every row
of the sign-off configuration at every corner of that run, each value with its limit, its margin
and the netlist on which it was judged.";

/// The comparator's datasheet: the rows, the sizing with its reasons, predicted against the run's
/// figures, and the layout rules.
pub fn markdown(config: &Config, run: &Run, command: &str, spec_path: &Path, rules: &Path) -> Result<String, Failure> {
    let mut d = markdown_of(config, run, command, "Column comparator", DESIGN)?;
    let spec = ComparatorSpec::load(spec_path)?;
    let tables = tables_for(&spec)?;
    let design = size(&spec, &tables)?;
    writeln!(d, "\n## Sizing\n")?;
    writeln!(d, "From `azuslope build {}`: the sizes, the reason for each, and the figures that the", spec_path.display())?;
    writeln!(d, "design equations predict at each corner from the gm/ID tables.\n")?;
    d.push_str(&design.report(&spec));
    writeln!(d, "\n## Predicted against the signoff run\n")?;
    d.push_str(&predicted_against(&design.corners, run)?);
    writeln!(d)?;
    d.push_str(&rules_section(rules)?);
    Ok(d)
}

/// A row's value at a corner, none where the run has none.
fn value_at(run: &Run, row: &str, corner: &str) -> Option<f64> {
    run.values.iter().find(|(name, v)| name == row && v.place == corner && v.sample.is_none()).map(|(_, v)| v.value)
}

/// Predicted and simulated side by side, corner by corner; the offset against the mismatch samples.
pub fn predicted_against(corners: &[CmpPrediction], run: &Run) -> Result<String, Failure> {
    let mut d = String::new();
    writeln!(d, "Predicted: the sizing's figures for the schematic, whose equations know no wiring. Simulated: the")?;
    writeln!(d, "run's value of the row at the corner, on the netlist it was judged on (docs/comparator-design.md")?;
    writeln!(d, "gives what the wiring changed).\n")?;
    writeln!(d, "| corner | delay predicted (ns) | delay (ns) | spread predicted (ns) | spread (ns) | kickback predicted (uV) | kickback (uV) | current predicted (uA) | current (uA) |")?;
    writeln!(d, "|---|---|---|---|---|---|---|---|---|")?;
    let cell = |v: Option<f64>| v.map_or("not measured".to_string(), |x| significant(x, 4));
    for c in corners {
        writeln!(
            d,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            c.corner,
            significant(c.delay_ns, 4),
            cell(value_at(run, "delay", &c.corner)),
            significant(c.spread_ns, 3),
            cell(value_at(run, "delay_spread", &c.corner)),
            significant(c.kickback_uv, 3),
            cell(value_at(run, "kickback", &c.corner)),
            significant(c.idd_ua, 4),
            cell(value_at(run, "current", &c.corner)),
        )?;
    }
    let samples: Vec<f64> = run.values.iter().filter(|(name, v)| name == "offset_mc" && v.sample.is_some()).map(|(_, v)| v.value).collect();
    let typical = corners.iter().find(|c| c.corner == "tt").ok_or("the sizing has no corner tt")?;
    let offset = if samples.is_empty() {
        "not measured".to_string()
    } else {
        let mean = samples.iter().sum::<f64>() / samples.len() as f64;
        let least = samples.iter().cloned().fold(f64::INFINITY, f64::min);
        let greatest = samples.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
        let sigma = (samples.iter().map(|x| (x - mean).powi(2)).sum::<f64>() / (samples.len() as f64 - 1.0).max(1.0)).sqrt();
        format!("{} samples from {} to {} mV, mean {} mV, sigma {} mV", samples.len(), significant(least, 4), significant(greatest, 4), significant(mean, 4), significant(sigma, 3))
    };
    writeln!(
        d,
        "\nOffset after AZ at tt: predicted {} mV on the schematic, sigma {} mV (the switches' charge only); {} mV of it comes from the X switch's width for the layout, which the drawn cell's wiring takes back, so {} mV is predicted for the extracted cell; simulated: {offset}.",
        significant(typical.offset_mv, 3),
        significant(typical.offset_sigma_mv, 3),
        significant(typical.offset_layout_mv, 3),
        significant(typical.offset_mv - typical.offset_layout_mv, 3)
    )?;
    Ok(d)
}
