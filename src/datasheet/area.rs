use crate::signoff::run::Run;
use std::error::Error;
use std::fmt::Write as _;
use std::path::Path;

type Failure = Box<dyn Error>;

/// The layout's parts from `azuslope build`'s own drawing of `spec`, held to the area that the run
/// measured on the GDS.
pub fn section(spec: &Path, run: &Run) -> Result<String, Failure> {
    let loaded = crate::spec::Spec::load(spec)?;
    let ota = crate::sizing::ota::size(&loaded)?;
    let tables = crate::sizing::ota::tables_for(&loaded)?;
    let ramp = crate::sizing::rampgen::size(&loaded, &tables)?;
    let block = crate::layout::rampgen::draw(&ota.params, &ramp.params)?;
    let drawn = block.drawn.area_um2();
    let measured = run.values.iter().find(|(row, _)| row == "area").map(|(_, v)| v.value).ok_or("the run has no area row")?;
    if (drawn - measured).abs() > 1.0 {
        return Err(format!("the layout drawn from {} is {drawn:.1} um2, the run measured {measured:.1} um2: the run is of another layout", spec.display()).into());
    }
    let mut d = String::new();
    writeln!(d, "## Area
")?;
    writeln!(d, "rampgen is {:.2} x {:.2} um, {drawn:.1} um2 (the run's area row: {measured:.1} um2). Each part's box, from", block.drawn.width_um(), block.drawn.height_um())?;
    writeln!(d, "the layout generator:
")?;
    writeln!(d, "| part | um2 | share |")?;
    writeln!(d, "|---|---|---|")?;
    let mut parts = 0.0;
    for part in &block.parts {
        let a = part.rect.width() as f64 * part.rect.height() as f64 / 1e6;
        parts += a;
        writeln!(d, "| {} | {a:.1} | {:.1} % |", part.name, 100.0 * a / drawn)?;
    }
    writeln!(d, "| between the parts | {:.1} | {:.1} % |", drawn - parts, 100.0 * (drawn - parts) / drawn)?;
    Ok(d)
}
