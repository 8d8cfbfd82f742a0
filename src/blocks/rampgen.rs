//! The ramp generator: bias mirrors, differential charge pump, rppd offset string and the
//! switched-capacitor difference stage around the OTA (plan Section 3, items 1 to 4).
//!
//! Ports: VDD VSS IBIAS DIR SEL RST VOP VOM VRAMP. IBIAS is a current into the block (an NMOS
//! diode sits on it). DIR = 1: I1 charges VOP and I2 discharges VOM, so Vd = VOP - VOM rises.
//! RST (at the start of a falling Vd edge) sets VOP to VH and VOM to VL and resets the SC stage,
//! so VRAMP starts at the selected tap; SEL = 1 selects the tap one rppd segment lower.

use crate::blocks::ota::Mos;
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

fn nmos(m: &Mos) -> Device {
    Device::HvNmos { w_um: m.w_um, l_um: m.l_um, ng: m.ng }
}

fn pmos(m: &Mos) -> Device {
    Device::HvPmos { w_um: m.w_um, l_um: m.l_um, ng: m.ng }
}

fn cap(p: &Plate) -> Device {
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
    // NMOS reference: low-voltage cascode, the mirror's gate on IBIAS
    c.device("MNC0", nmos(&p.n_cascode_ref), &["IBIAS", "VCN", "N0", "VSS"]);
    c.device("MN0", nmos(&p.n_ref), &["N0", "IBIAS", "VSS", "VSS"]);
    c.device("MNV", nmos(&p.n_vcn_diode), &["VCN", "VCN", "VSS", "VSS"]);
    // I2 (cascoded) into NS, the PMOS reference's feed (cascoded), the OTA's bias, VCP's and VH's feeds
    c.device("MN2", nmos(&p.n_i2), &["N2", "IBIAS", "VSS", "VSS"]);
    c.device("MNC2", nmos(&p.n_cascode_i2), &["NS", "VCN", "N2", "VSS"]);
    c.device("MNP", nmos(&p.n_pref), &["N3", "IBIAS", "VSS", "VSS"]);
    c.device("MNCP", nmos(&p.n_cascode_pref), &["PREF", "VCN", "N3", "VSS"]);
    c.device("MNO", nmos(&p.n_ota), &["OTAB", "IBIAS", "VSS", "VSS"]);
    c.device("MNQ", nmos(&p.n_vcp), &["VCP", "IBIAS", "VSS", "VSS"]);
    c.device("MNH", nmos(&p.n_vh), &["VH", "IBIAS", "VSS", "VSS"]);
    c.device("MNL", nmos(&p.n_vl_diode), &["VL", "VL", "VSS", "VSS"]);
    // PMOS reference: low-voltage cascode, the mirror's gate on PREF
    c.device("MPC0", pmos(&p.p_cascode_ref), &["PREF", "VCP", "P0", "VDD"]);
    c.device("MP0", pmos(&p.p_ref), &["P0", "PREF", "VDD", "VDD"]);
    c.device("MPV", pmos(&p.p_vcp_diode), &["VCP", "VCP", "VDD", "VDD"]);
    c.device("MPH", pmos(&p.p_vh_diode), &["VH", "VH", "VDD", "VDD"]);
    // I1 (cascoded) into PS, Is (cascoded) into the string's top tap, VCN's and VL's feeds
    c.device("MP1", pmos(&p.p_i1), &["P1", "PREF", "VDD", "VDD"]);
    c.device("MPC1", pmos(&p.p_cascode_i1), &["PS", "VCP", "P1", "VDD"]);
    c.device("MPS", pmos(&p.p_is), &["P2", "PREF", "VDD", "VDD"]);
    c.device("MPCS", pmos(&p.p_cascode_is), &["T0", "VCP", "P2", "VDD"]);
    c.device("MPN", pmos(&p.p_vcn), &["VCN", "PREF", "VDD", "VDD"]);
    c.device("MPL", pmos(&p.p_vl), &["VL", "PREF", "VDD", "VDD"]);
    // steering: transmission gates; both sources always conduct
    let tgate = |c: &mut Cell, name: &str, a: &str, b: &str, on: &str, off: &str| {
        c.device(&format!("{name}N"), nmos(&p.switch_n), &[a, on, b, "VSS"]);
        c.device(&format!("{name}P"), pmos(&p.switch_p), &[a, off, b, "VDD"]);
    };
    tgate(&mut c, "MS1", "VOP", "PS", "DIR", "DIRB");
    tgate(&mut c, "MS2", "VOM", "PS", "DIRB", "DIR");
    tgate(&mut c, "MS3", "VOM", "NS", "DIR", "DIRB");
    tgate(&mut c, "MS4", "VOP", "NS", "DIRB", "DIR");
    // reset of the integrating nodes to VH and VL
    tgate(&mut c, "MR1", "VOP", "VH", "RST", "RSTB");
    tgate(&mut c, "MR2", "VOM", "VL", "RST", "RSTB");
    // integrating caps: top plate on the node, bottom plate (more substrate capacitance) on VSS
    c.device("CP", cap(&p.c_int), &["VOP", "VSS"]);
    c.device("CM", cap(&p.c_int), &["VOM", "VSS"]);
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
    // offset string: Is from T0 down to VSS through `segments` equal rppd segments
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
