use crate::blocks::ota::Mos;
use crate::blocks::parts::{cap, nmos, pmos, Plate};
use crate::circuit::Cell;

/// VBP is the column bias line: the gate of a PMOS diode outside the cell that carries the bias
/// current, shared by every column; AZ is the sequencer's digital input, high during auto-zero.
pub const PORTS: [&str; 7] = ["VDD", "VSS", "VBP", "COL", "VRAMP", "AZ", "OUT"];

/// Sizes of every device of the comparator.
#[derive(Clone, Debug, PartialEq)]
pub struct ComparatorParams {
    /// The bias current that the diode on VBP carries, and the diode's size (the tail's, so that
    /// the tail mirrors it 1:1); the diode is the bench's, not the cell's.
    pub bias_a: f64,
    /// Input capacitors onto X: Cc from the column line, Cr from VRAMP.
    pub c_col: Plate,
    pub c_ramp: Plate,
    /// Hold capacitor of Y, the reference side, to VSS: as large as X's two, so that the two
    /// switches' charge moves X and Y alike.
    pub c_hold: Plate,
    /// Hold capacitor of the second stage's PMOS gate, to VDD.
    pub c_stage2: Plate,
    /// Auto-zero switches of the first stage: X to D1 and Y to D2 (NMOS, gate AZ). The X switch is
    /// the wider: the extra charge it leaves on X as it opens sets the offset's sign (see the sizing).
    pub switch_x: Mos,
    pub switch_y: Mos,
    /// An NMOS held off (gate VSS) between D2 and X, SY's size: before a decision D2 sits near VSS and
    /// SY's off leakage drains Y towards it; this one drains X alike, so that the droop is common to
    /// both gates (at 125 C SY alone moved the decision of a 0.6 V signal by 119 ns at ff).
    pub leak_match: Mos,
    /// PMOS tail source (gate VBP), PMOS input pair, NMOS mirror load.
    pub tail: Mos,
    pub input: Mos,
    pub load: Mos,
    /// Second stage: NMOS gain device (gate D2) and its PMOS load, whose gate AZ sets to the
    /// current that the NMOS carries at D2's auto-zero level; S6 is that PMOS switch (gate AZB).
    pub stage2_n: Mos,
    pub stage2_p: Mos,
    pub switch_stage2: Mos,
    /// The AZ inverter and the output NOR (OUT = not N2 and not AZ), both of the kit's shortest devices.
    pub logic_n: Mos,
    pub logic_p: Mos,
}

/// The comparator as a netlist cell.
pub fn circuit(p: &ComparatorParams) -> Cell {
    let mut c = Cell::new("comparator", &PORTS);
    // top plates on the high-impedance nodes X, Y and G6
    c.device("CC", cap(&p.c_col), &["X", "COL"]);
    c.device("CR", cap(&p.c_ramp), &["X", "VRAMP"]);
    c.device("CH", cap(&p.c_hold), &["Y", "VSS"]);
    c.device("C6", cap(&p.c_stage2), &["G6", "VDD"]);
    c.device("SX", nmos(&p.switch_x), &["X", "AZ", "D1", "VSS"]);
    c.device("SY", nmos(&p.switch_y), &["Y", "AZ", "D2", "VSS"]);
    c.device("SD", nmos(&p.leak_match), &["D2", "VSS", "X", "VSS"]);
    c.device("MT", pmos(&p.tail), &["TAIL", "VBP", "VDD", "VDD"]);
    c.device("M1", pmos(&p.input), &["D1", "X", "TAIL", "VDD"]);
    c.device("M2", pmos(&p.input), &["D2", "Y", "TAIL", "VDD"]);
    c.device("M3", nmos(&p.load), &["D1", "D1", "VSS", "VSS"]);
    c.device("M4", nmos(&p.load), &["D2", "D1", "VSS", "VSS"]);
    c.device("M5", nmos(&p.stage2_n), &["N2", "D2", "VSS", "VSS"]);
    c.device("M6", pmos(&p.stage2_p), &["N2", "G6", "VDD", "VDD"]);
    c.device("S6", pmos(&p.switch_stage2), &["G6", "AZB", "N2", "VDD"]);
    c.device("MIP", pmos(&p.logic_p), &["AZB", "AZ", "VDD", "VDD"]);
    c.device("MIN", nmos(&p.logic_n), &["AZB", "AZ", "VSS", "VSS"]);
    c.device("MOP1", pmos(&p.logic_p), &["P7", "AZ", "VDD", "VDD"]);
    c.device("MOP2", pmos(&p.logic_p), &["OUT", "N2", "P7", "VDD"]);
    c.device("MON1", nmos(&p.logic_n), &["OUT", "N2", "VSS", "VSS"]);
    c.device("MON2", nmos(&p.logic_n), &["OUT", "AZ", "VSS", "VSS"]);
    c
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_port_is_used_and_x_sees_both_inputs() {
        let m = Mos { w_um: 1.0, l_um: 1.0, ng: 1 };
        let plate = Plate { w_um: 5.0, l_um: 5.0 };
        let p = ComparatorParams {
            bias_a: 1e-6,
            c_col: plate, c_ramp: plate, c_hold: plate, c_stage2: plate,
            switch_x: m, switch_y: m, leak_match: m, tail: m, input: m, load: m, stage2_n: m, stage2_p: m, switch_stage2: m, logic_n: m, logic_p: m,
        };
        let text = circuit(&p).spice();
        for port in PORTS {
            assert!(text.lines().skip(1).any(|l| l.split_whitespace().any(|w| w == port)), "{port} unused");
        }
        assert!(text.contains("XCC X COL cap_cmim"));
        assert!(text.contains("XCR X VRAMP cap_cmim"));
    }
}
