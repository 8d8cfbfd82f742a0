use crate::blocks::ota::Mos;
use crate::circuit::Device;

/// A cap_cmim plate, um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Plate {
    pub w_um: f64,
    pub l_um: f64,
}

pub fn nmos(m: &Mos) -> Device {
    Device::HvNmos { w_um: m.w_um, l_um: m.l_um, ng: m.ng }
}

pub fn pmos(m: &Mos) -> Device {
    Device::HvPmos { w_um: m.w_um, l_um: m.l_um, ng: m.ng }
}

pub fn cap(p: &Plate) -> Device {
    Device::CapCmim { w_um: p.w_um, l_um: p.l_um }
}
