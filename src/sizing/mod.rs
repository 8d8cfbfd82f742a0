//! Design equations, predicted figures and the area search.

pub mod area;
pub mod ota;
pub mod rampgen;
