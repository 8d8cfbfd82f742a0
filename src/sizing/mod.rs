pub mod area;
pub mod comparator;
pub mod choice;
pub mod grid;
pub mod ota;
pub mod rampgen;
