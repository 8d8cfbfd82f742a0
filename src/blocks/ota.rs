use crate::circuit::{Cell, Device};

pub const PORTS: [&str; 6] = ["VDD", "VSS", "IBIAS", "INP", "INM", "OUT"];

/// One MOS device: total width over ng fingers, gate length.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mos {
    pub w_um: f64,
    pub l_um: f64,
    pub ng: u32,
}

impl Mos {
    pub fn finger_w_um(&self) -> f64 {
        self.w_um / self.ng as f64
    }
}

/// Sizes of every device of the OTA.
#[derive(Clone, Debug, PartialEq)]
pub struct OtaParams {
    /// Bias current drawn from the IBIAS pin.
    pub ibias_a: f64,
    /// PMOS bias diode on IBIAS.
    pub bias: Mos,
    /// PMOS tail source of the input pair (a mirror of `bias`).
    pub tail: Mos,
    /// PMOS input pair (each side).
    pub input: Mos,
    /// NMOS mirror load of the first stage (each side).
    pub load: Mos,
    /// NMOS output sink: the second stage's gain device, gate on the first stage's output.
    pub sink: Mos,
    /// PMOS output driver: the second stage's current source (a mirror of `bias`).
    pub driver: Mos,
    /// Miller capacitor, cap_cmim plate in um.
    pub cc_w_um: f64,
    pub cc_l_um: f64,
}

impl OtaParams {
    /// Tail current: bias current times the finger ratio (same finger width and length).
    pub fn tail_a(&self) -> f64 {
        self.ibias_a * self.tail.ng as f64 / self.bias.ng as f64
    }

    /// Second-stage current: bias current times the finger ratio.
    pub fn stage2_a(&self) -> f64 {
        self.ibias_a * self.driver.ng as f64 / self.bias.ng as f64
    }
}

/// The OTA as a netlist cell.
pub fn circuit(p: &OtaParams) -> Cell {
    let mut cell = Cell::new("ota", &PORTS);
    let pmos = |m: &Mos| Device::HvPmos { w_um: m.w_um, l_um: m.l_um, ng: m.ng };
    let nmos = |m: &Mos| Device::HvNmos { w_um: m.w_um, l_um: m.l_um, ng: m.ng };
    cell.device("MB", pmos(&p.bias), &["IBIAS", "IBIAS", "VDD", "VDD"]);
    cell.device("MT", pmos(&p.tail), &["TAIL", "IBIAS", "VDD", "VDD"]);
    cell.device("M1", pmos(&p.input), &["N1", "INM", "TAIL", "VDD"]);
    cell.device("M2", pmos(&p.input), &["X1", "INP", "TAIL", "VDD"]);
    cell.device("M3", nmos(&p.load), &["N1", "N1", "VSS", "VSS"]);
    cell.device("M4", nmos(&p.load), &["X1", "N1", "VSS", "VSS"]);
    cell.device("M6", nmos(&p.sink), &["OUT", "X1", "VSS", "VSS"]);
    cell.device("M7", pmos(&p.driver), &["OUT", "IBIAS", "VDD", "VDD"]);
    // Top plate on the high-impedance first-stage output, bottom plate (more substrate capacitance) on OUT.
    cell.device("CC", Device::CapCmim { w_um: p.cc_w_um, l_um: p.cc_l_um }, &["X1", "OUT"]);
    cell
}
