use crate::blocks::chargepump::{self, ChargepumpParams};
use crate::blocks::offset_string::{self, OffsetStringParams};
use crate::blocks::ota::Mos;
use crate::blocks::parts::{cap, nmos, pmos, Plate};
use crate::circuit::{Cell, Instance};

/// IBIAS flows into the block, onto the cascoded NMOS reference, whereas the OTA's IBIAS is drawn
/// out of its cell from a PMOS diode.
pub const PORTS: [&str; 12] = ["VDD", "VSS", "IBIAS", "DIR", "SEL", "RST", "VOP", "VOM", "VRAMP", "TRIM0", "TRIM1", "TRIM2"];

/// Sizes of every device of the ramp generator outside the OTA.
#[derive(Clone, Debug, PartialEq)]
pub struct RampgenParams {
    pub chargepump: ChargepumpParams,
    pub string: OffsetStringParams,
    /// Reset and tap-select switches of the SC stage, and the three inverters.
    pub sc_switch: Mos,
    pub inverter_n: Mos,
    pub inverter_p: Mos,
    /// The SC stage's input and feedback caps CIN and CF.
    pub c_in: Plate,
    pub c_f: Plate,
}

/// The ramp generator as a netlist cell; the OTA is an instance of the cell `ota`.
pub fn circuit(p: &RampgenParams) -> Cell {
    let mut c = Cell::new("rampgen", &PORTS);
    // complements of DIR, SEL, RST and the trim bits
    for (name, input, output) in [("DIR", "DIR", "DIRB"), ("SEL", "SEL", "SELB"), ("RST", "RST", "RSTB"), ("TRIM0", "TRIM0", "TRIM0B"), ("TRIM1", "TRIM1", "TRIM1B"), ("TRIM2", "TRIM2", "TRIM2B")] {
        c.device(&format!("MI{name}P"), pmos(&p.inverter_p), &[output, input, "VDD", "VDD"]);
        c.device(&format!("MI{name}N"), nmos(&p.inverter_n), &[output, input, "VSS", "VSS"]);
    }
    chargepump::add(&mut c, &p.chargepump);
    // SC difference stage: top plates on the OTA's inputs (the virtual grounds)
    c.device("CINA", cap(&p.c_in), &["INM", "VOP"]);
    c.device("CINB", cap(&p.c_in), &["INP", "VOM"]);
    c.device("CFA", cap(&p.c_f), &["INM", "VRAMP"]);
    c.device("CFB", cap(&p.c_f), &["INP", "TAP"]);
    c.device("MR3", nmos(&p.sc_switch), &["INM", "RST", "VRAMP", "VSS"]);
    c.device("MR4", nmos(&p.sc_switch), &["INP", "RST", "TAP", "VSS"]);
    // tap select: T0 (SEL = 0) or T1 (SEL = 1), the fine tap of the trim code
    c.device("MT0", nmos(&p.sc_switch), &["TAP", "SELB", "T0", "VSS"]);
    c.device("MT1", nmos(&p.sc_switch), &["TAP", "SEL", "T1", "VSS"]);
    // trim tree: three switches from every tap to T1, so that the ramp's displacement current
    // through them drops alike at every code; codes 4 to 7 all end on F12
    let taps: Vec<String> = (0..8).map(|code| format!("F{}", offset_string::tap_of_code(code))).collect();
    for (index, tap) in taps.iter().enumerate() {
        let gate = if index % 2 == 0 { "TRIM0B" } else { "TRIM0" };
        c.device(&format!("MTA{index}"), nmos(&p.sc_switch), &[&format!("A{}", index / 2), gate, tap, "VSS"]);
    }
    for index in 0..4 {
        let gate = if index % 2 == 0 { "TRIM1B" } else { "TRIM1" };
        c.device(&format!("MTB{index}"), nmos(&p.sc_switch), &[&format!("B{}", index / 2), gate, &format!("A{index}"), "VSS"]);
    }
    for index in 0..2 {
        let gate = if index % 2 == 0 { "TRIM2B" } else { "TRIM2" };
        c.device(&format!("MTC{index}"), nmos(&p.sc_switch), &["T1", gate, &format!("B{index}"), "VSS"]);
    }
    offset_string::add(&mut c, &p.string);
    c.instances.push(Instance::Cell { name: "OTA".into(), cell: "ota".into(), nets: ["VDD", "VSS", "OTAB", "INP", "INM", "VRAMP"].map(String::from).to_vec() });
    c
}

#[cfg(test)]
mod tests {
    use super::*;

    fn params(coarse: u32) -> RampgenParams {
        let m = Mos { w_um: 1.0, l_um: 1.0, ng: 1 };
        let plate = Plate { w_um: 10.0, l_um: 10.0 };
        let chargepump = ChargepumpParams {
            n_ref: m, n_i2: m, n_pref: m, n_ota: m, n_vcp: m, n_vh: m, n_cascode_ref: m, n_cascode_i2: m, n_cascode_pref: m, n_vcn_diode: m, n_vl_diode: m,
            p_ref: m, p_i1: m, p_is: m, p_vcn: m, p_vl: m, p_cascode_ref: m, p_cascode_i1: m, p_cascode_is: m, p_vcp_diode: m, p_vh_diode: m, p_startup: m,
            switch_n: m, switch_p: m, reset_p: m, reset_n: m, c_half: plate,
        };
        RampgenParams {
            chargepump,
            string: OffsetStringParams { segment_w_um: 0.5, fine_l_um: 0.6, coarse_l_um: 2.0, coarse, diode: m },
            sc_switch: m, inverter_n: m, inverter_p: m, c_in: plate, c_f: plate,
        }
    }

    #[test]
    fn string_runs_from_t0_through_the_fine_taps_to_its_diode() {
        let text = circuit(&params(3)).spice();
        assert!(text.contains("XR1 T0 F1 VSS rppd"));
        assert!(text.contains("XR13 F12 S13 VSS rppd"));
        assert!(text.contains("XR15 S14 SFOOT VSS rppd"));
        assert!(text.contains("XMNF SFOOT SFOOT VSS VSS sg13_hv_nmos"));
        assert!(text.contains("XOTA VDD VSS OTAB INP INM VRAMP ota"));
    }

    /// Follows the trim tree from T1 with each switch on or off by the code's bits; the tap and the
    /// switches on the way.
    fn tap_reached(text: &str, code: u32) -> (String, usize) {
        let on = |gate: &str| {
            let (bit, complement) = (gate.trim_end_matches('B'), gate.ends_with('B'));
            let index: u32 = bit.trim_start_matches("TRIM").parse().unwrap();
            ((code >> index) & 1 == 1) != complement
        };
        let mut node = "T1".to_string();
        let mut switches = 0;
        while !node.starts_with('F') {
            let next: Vec<String> = text
                .lines()
                .filter(|l| l.starts_with("XMT") && !l.starts_with("XMT0 ") && !l.starts_with("XMT1 "))
                .map(|l| l.split_whitespace().collect::<Vec<_>>())
                .filter(|f| f[1] == node && on(f[2]))
                .map(|f| f[3].to_string())
                .collect();
            assert_eq!(next.len(), 1, "code {code}: node {node} has {next:?}");
            node = next[0].clone();
            switches += 1;
        }
        (node, switches)
    }

    #[test]
    fn every_trim_code_reaches_one_tap_and_the_unused_codes_the_last() {
        let text = circuit(&params(3)).spice();
        let reached: Vec<(String, usize)> = (0..8).map(|code| tap_reached(&text, code)).collect();
        let taps: Vec<&str> = reached.iter().map(|(tap, _)| tap.as_str()).collect();
        assert_eq!(taps, ["F8", "F9", "F10", "F11", "F12", "F12", "F12", "F12"]);
        // three switches on every path
        assert!(reached.iter().all(|(_, switches)| *switches == 3), "{reached:?}");
    }

    #[test]
    fn each_reset_of_the_integrating_nodes_is_one_device() {
        let text = circuit(&params(3)).spice();
        let on = |node: &str| text.lines().filter(|l| l.starts_with("XMR") && l.split_whitespace().nth(1) == Some(node)).map(String::from).collect::<Vec<_>>();
        // VOP to VH through a PMOS alone (gate RSTB), VOM to VL through an NMOS alone (gate RST)
        assert_eq!(on("VOP"), ["XMR1 VOP RSTB VH VDD sg13_hv_pmos w=1u l=1u ng=1"]);
        assert_eq!(on("VOM"), ["XMR2 VOM RST VL VSS sg13_hv_nmos w=1u l=1u ng=1"]);
    }

    #[test]
    fn each_mirror_lies_between_two_dummies_on_its_rail() {
        let text = circuit(&params(3)).spice();
        for (model, gate, rail, dummies) in [("sg13_hv_nmos", "IBIAS", "VSS", ["XMND1", "XMND2"]), ("sg13_hv_pmos", "PREF", "VDD", ["XMPD1", "XMPD2"])] {
            let row: Vec<Vec<&str>> = text.lines().map(|l| l.split_whitespace().collect::<Vec<_>>()).filter(|f| f.get(5) == Some(&model)).collect();
            let group: Vec<usize> = (0..row.len()).filter(|i| row[*i][2] == gate).collect();
            let (first, last) = (group[0], group[group.len() - 1]);
            assert_eq!(last - first + 1, group.len(), "{gate}: the mirror is split");
            for (i, name) in [(first - 1, dummies[0]), (last + 1, dummies[1])] {
                assert_eq!(row[i][0], name);
                assert!(row[i][1..5].iter().all(|n| *n == rail), "{name}");
            }
        }
    }
}
