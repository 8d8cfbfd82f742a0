pub mod script;
pub mod sg13g2;
