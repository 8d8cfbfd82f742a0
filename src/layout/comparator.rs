use super::Drawn;
use crate::blocks::comparator::ComparatorParams;
use std::error::Error;

pub fn draw(_p: &ComparatorParams) -> Result<Drawn, Box<dyn Error>> {
    Err("the comparator's layout is not drawn yet".into())
}
