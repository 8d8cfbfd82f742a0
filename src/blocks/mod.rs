//! The blocks of the ramp generator: one module each, with parameters, sizing, circuit and layout.

pub mod chargepump;
pub mod offset_string;
pub mod ota;
pub mod parts;
pub mod rampgen;
