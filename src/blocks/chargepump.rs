use crate::blocks::ota::Mos;
use crate::blocks::parts::{cap, nmos, pmos, Plate};
use crate::circuit::Cell;

/// Sizes of the bias mirrors, the steering and reset switches and the integrating caps.
#[derive(Clone, Debug, PartialEq)]
pub struct ChargepumpParams {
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
    /// Start-up diode from IBIAS onto VCN.
    pub p_startup: Mos,
    /// Steering transmission gates.
    pub switch_n: Mos,
    pub switch_p: Mos,
    /// Reset switches: VOP to VH (PMOS) and VOM to VL (NMOS).
    pub reset_p: Mos,
    pub reset_n: Mos,
    /// One half of each integrating cap: CP and CM are two such plates in parallel each, placed
    /// as a common centroid.
    pub c_half: Plate,
}

/// A dummy of one finger as wide and long as its neighbour's, so that the mirror's end device sees
/// the same Activ and poly on both sides.
fn dummy(beside: &Mos) -> Mos {
    Mos { w_um: beside.finger_w_um(), l_um: beside.l_um, ng: 1 }
}

/// Adds the charge pump's devices to a cell; DIRB and RSTB are the complements of DIR and RST.
pub fn add(c: &mut Cell, p: &ChargepumpParams) {
    // NMOS cascodes (gate VCN), the VCN and VL diodes
    c.device("MNC0", nmos(&p.n_cascode_ref), &["IBIAS", "VCN", "N0", "VSS"]);
    c.device("MNV", nmos(&p.n_vcn_diode), &["VCN", "VCN", "VSS", "VSS"]);
    c.device("MNC2", nmos(&p.n_cascode_i2), &["NS", "VCN", "N2", "VSS"]);
    c.device("MNCP", nmos(&p.n_cascode_pref), &["PREF", "VCN", "N3", "VSS"]);
    c.device("MNL", nmos(&p.n_vl_diode), &["VL", "VL", "VSS", "VSS"]);
    // NMOS mirror on IBIAS between two dummies, the reference in the middle
    c.device("MND1", nmos(&dummy(&p.n_vcp)), &["VSS", "VSS", "VSS", "VSS"]);
    c.device("MNQ", nmos(&p.n_vcp), &["VCP", "IBIAS", "VSS", "VSS"]);
    c.device("MN2", nmos(&p.n_i2), &["N2", "IBIAS", "VSS", "VSS"]);
    c.device("MN0", nmos(&p.n_ref), &["N0", "IBIAS", "VSS", "VSS"]);
    c.device("MNP", nmos(&p.n_pref), &["N3", "IBIAS", "VSS", "VSS"]);
    c.device("MNO", nmos(&p.n_ota), &["OTAB", "IBIAS", "VSS", "VSS"]);
    c.device("MNH", nmos(&p.n_vh), &["VH", "IBIAS", "VSS", "VSS"]);
    c.device("MND2", nmos(&dummy(&p.n_vh)), &["VSS", "VSS", "VSS", "VSS"]);
    // PMOS cascodes (gate VCP), the VCP and VH diodes
    c.device("MPC0", pmos(&p.p_cascode_ref), &["PREF", "VCP", "P0", "VDD"]);
    c.device("MPV", pmos(&p.p_vcp_diode), &["VCP", "VCP", "VDD", "VDD"]);
    c.device("MPH", pmos(&p.p_vh_diode), &["VH", "VH", "VDD", "VDD"]);
    c.device("MPC1", pmos(&p.p_cascode_i1), &["PS", "VCP", "P1", "VDD"]);
    c.device("MPCS", pmos(&p.p_cascode_is), &["T0", "VCP", "P2", "VDD"]);
    // Start-up: VCN comes only from PREF's mirror, and PREF's branch and IBIAS's own path both pass
    // cascodes gated by VCN, so with VCN low no current flows and IBIAS rises towards the supply.
    // This diode then lifts VCN from IBIAS. In operation VCN sits above IBIAS and it is off.
    c.device("MPSU", pmos(&p.p_startup), &["VCN", "VCN", "IBIAS", "VDD"]);
    // PMOS mirror on PREF between two dummies, the reference in the middle
    c.device("MPD1", pmos(&dummy(&p.p_vcn)), &["VDD", "VDD", "VDD", "VDD"]);
    c.device("MPN", pmos(&p.p_vcn), &["VCN", "PREF", "VDD", "VDD"]);
    c.device("MP1", pmos(&p.p_i1), &["P1", "PREF", "VDD", "VDD"]);
    c.device("MP0", pmos(&p.p_ref), &["P0", "PREF", "VDD", "VDD"]);
    c.device("MPS", pmos(&p.p_is), &["P2", "PREF", "VDD", "VDD"]);
    c.device("MPL", pmos(&p.p_vl), &["VL", "PREF", "VDD", "VDD"]);
    c.device("MPD2", pmos(&dummy(&p.p_vl)), &["VDD", "VDD", "VDD", "VDD"]);
    // steering: transmission gates; both sources always conduct
    let tgate = |c: &mut Cell, name: &str, a: &str, b: &str, on: &str, off: &str| {
        c.device(&format!("{name}N"), nmos(&p.switch_n), &[a, on, b, "VSS"]);
        c.device(&format!("{name}P"), pmos(&p.switch_p), &[a, off, b, "VDD"]);
    };
    tgate(c, "MS1", "VOP", "PS", "DIR", "DIRB");
    tgate(c, "MS2", "VOM", "PS", "DIRB", "DIR");
    tgate(c, "MS3", "VOM", "NS", "DIR", "DIRB");
    tgate(c, "MS4", "VOP", "NS", "DIRB", "DIR");
    // Reset: VH sits a PMOS |Vgs| below VDD and VL an NMOS Vgs above VSS, where the other half of a
    // transmission gate stays off (body effect), so each reset is a single device.
    c.device("MR1", pmos(&p.reset_p), &["VOP", "RSTB", "VH", "VDD"]);
    c.device("MR2", nmos(&p.reset_n), &["VOM", "RST", "VL", "VSS"]);
    // integrating caps, two halves each: top plate on the node, bottom plate (more substrate capacitance) on VSS
    c.device("CP1", cap(&p.c_half), &["VOP", "VSS"]);
    c.device("CP2", cap(&p.c_half), &["VOP", "VSS"]);
    c.device("CM1", cap(&p.c_half), &["VOM", "VSS"]);
    c.device("CM2", cap(&p.c_half), &["VOM", "VSS"]);
}
