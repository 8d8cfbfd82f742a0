//! The rppd offset string (plan Section 3, item 4): Is flows from the top tap T0 down to VSS through
//! equal segments; SEL moves the SC stage's reference from T0 to T1, one segment lower.

use crate::circuit::{Cell, Device};

/// Equal rppd segments of w x l; the top tap T0 sits `segments` segments above VSS.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct OffsetStringParams {
    pub segment_w_um: f64,
    pub segment_l_um: f64,
    pub segments: u32,
}

/// Adds the string's segments to a cell (the tap switches belong to the SC stage).
pub fn add(c: &mut Cell, p: &OffsetStringParams) {
    let rppd = Device::Rppd { w_um: p.segment_w_um, l_um: p.segment_l_um };
    for i in 0..p.segments {
        let top = match i {
            0 => "T0".to_string(),
            1 => "T1".to_string(),
            _ => format!("S{i}"),
        };
        let bottom = match i + 1 {
            n if n == p.segments => "VSS".to_string(),
            1 => "T1".to_string(),
            n => format!("S{n}"),
        };
        c.device(&format!("R{}", i + 1), rppd.clone(), &[&top, &bottom, "VSS"]);
    }
}
