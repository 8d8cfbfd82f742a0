pub mod adc;
pub mod case;
pub mod estimate;
pub mod paper;
pub mod ramp;
pub mod simulated;
