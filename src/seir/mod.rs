//! SEIR, stimulus error identification and removal: the INL of a converter from two nonlinear ramps
//! offset by a constant ("Cost Effective Signal Generators for ADC BIST", Section II.A).

pub mod adc;
pub mod case;
pub mod estimate;
pub mod paper;
pub mod ramp;
pub mod simulated;
