//! Geometry, primitives, placement and routing; GDS via gds21 and LEF via lef21.

pub mod ota;

use std::error::Error;
use std::path::Path;

/// A drawn cell (stub until the generators land).
pub struct Drawn {
    pub name: String,
}

impl Drawn {
    pub fn area_um2(&self) -> f64 { 0.0 }
    pub fn width_um(&self) -> f64 { 0.0 }
    pub fn height_um(&self) -> f64 { 0.0 }
    pub fn write_gds(&self, _path: &Path) -> Result<(), Box<dyn Error>> { Ok(()) }
    pub fn lef(&self) -> Result<String, Box<dyn Error>> { Ok(String::new()) }
}
