//! Design equations, predicted figures and the area search.

pub mod ota;
