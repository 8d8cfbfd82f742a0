//! Sizing of the OTA. (First cut: a fixed design; the design equations replace it.)

use crate::blocks::ota::{Mos, OtaParams};
use crate::spec::Spec;

/// The sized OTA.
pub fn size(spec: &Spec) -> Result<OtaParams, String> {
    Ok(OtaParams {
        ibias_a: spec.ota.ibias_ua * 1e-6,
        bias: Mos { w_um: 4.0, l_um: 1.0, ng: 2 },
        tail: Mos { w_um: 8.0, l_um: 1.0, ng: 4 },
        input: Mos { w_um: 8.0, l_um: 0.5, ng: 2 },
        load: Mos { w_um: 1.0, l_um: 0.5, ng: 1 },
        sink: Mos { w_um: 12.0, l_um: 2.0, ng: 2 },
        driver: Mos { w_um: 24.0, l_um: 1.0, ng: 12 },
        cc_w_um: 36.0,
        cc_l_um: 36.0,
    })
}
