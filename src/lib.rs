//! azuslope: a sizing tool for the ramp generator of a column-parallel single-slope ADC on IHP SG13G2.

pub mod bench;
pub mod blocks;
pub mod build;
pub mod circuit;
pub mod crossings;
pub mod datasheet;
pub mod device;
pub mod digest;
pub mod figures;
pub mod layout;
pub mod measure;
pub mod ngspice;
pub mod report;
pub mod rules;
pub mod seir;
pub mod signoff;
pub mod sizing;
pub mod spec;
pub mod tech;
