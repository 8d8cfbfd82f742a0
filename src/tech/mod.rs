//! Process data: IHP SG13G2.
pub mod script;
pub mod sg13g2;
