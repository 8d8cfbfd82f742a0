//! The ramp generator: bias mirrors, differential charge pump, rppd offset string and the
//! switched-capacitor difference stage around the OTA (plan Section 3, items 1 to 4).
//!
//! Ports: VDD VSS IBIAS DIR SEL RST VOP VOM VRAMP. IBIAS is a current into the block (an NMOS
//! diode sits on it). DIR = 1: I1 charges VOP and I2 discharges VOM, so Vd = VOP - VOM rises.
//! RST (at the start of a falling Vd edge) sets VOP to VH and VOM to VL and resets the SC stage,
//! so VRAMP starts at the selected tap; SEL = 1 selects the tap one rppd segment lower.

use crate::blocks::ota::Mos;
use crate::blocks::{chargepump, offset_string};
use crate::circuit::{Cell, Device, Instance};

pub const PORTS: [&str; 9] = ["VDD", "VSS", "IBIAS", "DIR", "SEL", "RST", "VOP", "VOM", "VRAMP"];

/// A square-ish cap_cmim plate, um.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Plate {
    pub w_um: f64,
    pub l_um: f64,
}

/// Sizes of every device of the ramp generator outside the OTA.
#[derive(Clone, Debug, PartialEq)]
pub struct RampgenParams {
    /// NMOS reference (gate on IBIAS) and the NMOS mirror outputs, same length.
    pub n_ref: Mos,
    pub n_i2: Mos,
    pub n_pref: Mos,
    pub n_ota: Mos,
    pub n_vcp: Mos,
    pub n_vh: Mos,
    /// NMOS cascodes (gate VCN) of the reference, I2 and the PMOS reference's feed, each at the
    /// same current density, so the mirrors' lower devices share one |Vds|.
    pub n_cascode_ref: Mos,
    pub n_cascode_i2: Mos,
    pub n_cascode_pref: Mos,
    /// Diode that makes VCN, and the NMOS diode that makes VL.
    pub n_vcn_diode: Mos,
    pub n_vl_diode: Mos,
    /// PMOS reference (gate PREF) and its mirror outputs.
    pub p_ref: Mos,
    pub p_i1: Mos,
    pub p_is: Mos,
    pub p_vcn: Mos,
    pub p_vl: Mos,
    /// PMOS cascodes (gate VCP) of the reference, I1 and Is, at one current density.
    pub p_cascode_ref: Mos,
    pub p_cascode_i1: Mos,
    pub p_cascode_is: Mos,
    /// Diode that makes VCP, and the PMOS diode that makes VH.
    pub p_vcp_diode: Mos,
    pub p_vh_diode: Mos,
    /// Switches (transmission gates and single NMOS) and the three inverters.
    pub switch_n: Mos,
    pub switch_p: Mos,
    pub inverter_n: Mos,
    pub inverter_p: Mos,
    /// Integrating caps CP = CM, and the SC stage's CIN and CF.
    pub c_int: Plate,
    pub c_in: Plate,
    pub c_f: Plate,
    /// rppd offset string: segments of w x l; the top tap T0 sits `segments` segments above VSS.
    pub segment_w_um: f64,
    pub segment_l_um: f64,
    pub segments: u32,
}

pub(crate) fn nmos(m: &Mos) -> Device {
    Device::HvNmos { w_um: m.w_um, l_um: m.l_um, ng: m.ng }
}

pub(crate) fn pmos(m: &Mos) -> Device {
    Device::HvPmos { w_um: m.w_um, l_um: m.l_um, ng: m.ng }
}

pub(crate) fn cap(p: &Plate) -> Device {
    Device::CapCmim { w_um: p.w_um, l_um: p.l_um }
}

/// The ramp generator as a netlist cell; the OTA is an instance of the cell `ota`.
pub fn circuit(p: &RampgenParams) -> Cell {
    let mut c = Cell::new("rampgen", &PORTS);
    // inverters for the complements of DIR, SEL and RST
    for (name, input, output) in [("DIR", "DIR", "DIRB"), ("SEL", "SEL", "SELB"), ("RST", "RST", "RSTB")] {
        c.device(&format!("MI{name}P"), pmos(&p.inverter_p), &[output, input, "VDD", "VDD"]);
        c.device(&format!("MI{name}N"), nmos(&p.inverter_n), &[output, input, "VSS", "VSS"]);
    }
    chargepump::add(&mut c, p);
    // SC difference stage: top plates on the OTA's inputs (the virtual grounds)
    c.device("CINA", cap(&p.c_in), &["INM", "VOP"]);
    c.device("CINB", cap(&p.c_in), &["INP", "VOM"]);
    c.device("CFA", cap(&p.c_f), &["INM", "VRAMP"]);
    c.device("CFB", cap(&p.c_f), &["INP", "TAP"]);
    c.device("MR3", nmos(&p.switch_n), &["INM", "RST", "VRAMP", "VSS"]);
    c.device("MR4", nmos(&p.switch_n), &["INP", "RST", "TAP", "VSS"]);
    // tap select: T0 (SEL = 0) or T1, one segment lower (SEL = 1)
    c.device("MT0", nmos(&p.switch_n), &["TAP", "SELB", "T0", "VSS"]);
    c.device("MT1", nmos(&p.switch_n), &["TAP", "SEL", "T1", "VSS"]);
    offset_string::add(&mut c, p);
    c.instances.push(Instance::Cell { name: "OTA".into(), cell: "ota".into(), nets: ["VDD", "VSS", "OTAB", "INP", "INM", "VRAMP"].map(String::from).to_vec() });
    c
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn string_runs_from_t0_through_t1_to_vss() {
        let m = Mos { w_um: 1.0, l_um: 1.0, ng: 1 };
        let plate = Plate { w_um: 10.0, l_um: 10.0 };
        let p = RampgenParams {
            n_ref: m, n_i2: m, n_pref: m, n_ota: m, n_vcp: m, n_vh: m, n_cascode_ref: m, n_cascode_i2: m, n_cascode_pref: m, n_vcn_diode: m, n_vl_diode: m,
            p_ref: m, p_i1: m, p_is: m, p_vcn: m, p_vl: m, p_cascode_ref: m, p_cascode_i1: m, p_cascode_is: m, p_vcp_diode: m, p_vh_diode: m,
            switch_n: m, switch_p: m, inverter_n: m, inverter_p: m,
            c_int: plate, c_in: plate, c_f: plate, segment_w_um: 0.5, segment_l_um: 2.0, segments: 3,
        };
        let text = circuit(&p).spice();
        assert!(text.contains("XR1 T0 T1 VSS rppd"));
        assert!(text.contains("XR2 T1 S2 VSS rppd"));
        assert!(text.contains("XR3 S2 VSS VSS rppd"));
        assert!(text.contains("XOTA VDD VSS OTAB INP INM VRAMP ota"));
    }
}
