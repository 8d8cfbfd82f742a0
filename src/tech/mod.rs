//! Process data: IHP SG13G2.
pub mod sg13g2;
