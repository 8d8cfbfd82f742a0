//! Layout of the OTA.
use super::Drawn;
use crate::blocks::ota::OtaParams;

pub fn draw(_p: &OtaParams) -> Result<Drawn, Box<dyn std::error::Error>> {
    Ok(Drawn { name: "ota".into() })
}
