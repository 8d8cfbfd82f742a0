pub mod chargepump;
pub mod comparator;
pub mod offset_string;
pub mod ota;
pub mod parts;
pub mod rampgen;
