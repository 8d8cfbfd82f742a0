//! The blocks of the ramp generator: one module each, with parameters, sizing, circuit and layout.

pub mod ota;
pub mod rampgen;
