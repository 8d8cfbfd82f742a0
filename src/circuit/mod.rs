use std::fmt::Write as _;

/// A kit device with its drawn sizes (lengths in um, as the kit's models take them).
#[derive(Clone, Debug, PartialEq)]
pub enum Device {
    /// sg13_hv_nmos: total width w_um over ng fingers, gate length l_um.
    HvNmos { w_um: f64, l_um: f64, ng: u32 },
    /// sg13_hv_pmos: total width w_um over ng fingers, gate length l_um.
    HvPmos { w_um: f64, l_um: f64, ng: u32 },
    /// cap_cmim: MIM plate w_um x l_um; first terminal is the top plate (TopMetal1), second the bottom (Metal5).
    CapCmim { w_um: f64, l_um: f64 },
    /// rppd: body w_um x l_um, b = 0 (no bends); third terminal is the substrate.
    Rppd { w_um: f64, l_um: f64 },
}

impl Device {
    pub fn model(&self) -> &'static str {
        match self {
            Device::HvNmos { .. } => "sg13_hv_nmos",
            Device::HvPmos { .. } => "sg13_hv_pmos",
            Device::CapCmim { .. } => "cap_cmim",
            Device::Rppd { .. } => "rppd",
        }
    }

    /// Terminal names in the kit model's order.
    pub fn terminals(&self) -> &'static [&'static str] {
        match self {
            Device::HvNmos { .. } | Device::HvPmos { .. } => &["d", "g", "s", "b"],
            Device::CapCmim { .. } => &["plus", "minus"],
            Device::Rppd { .. } => &["1", "2", "bn"],
        }
    }

    fn params(&self) -> String {
        match self {
            Device::HvNmos { w_um, l_um, ng } | Device::HvPmos { w_um, l_um, ng } => {
                format!("w={}u l={}u ng={}", um(*w_um), um(*l_um), ng)
            }
            Device::CapCmim { w_um, l_um } => format!("w={}u l={}u", um(*w_um), um(*l_um)),
            Device::Rppd { w_um, l_um } => format!("w={}u l={}u b=0", um(*w_um), um(*l_um)),
        }
    }
}

/// A length in um on the kit's 5 nm grid, printed without trailing zeros.
pub fn um(value: f64) -> String {
    let nm = (value * 1000.0).round() as i64;
    let text = format!("{}.{:03}", nm / 1000, (nm % 1000).abs());
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[derive(Clone, Debug, PartialEq)]
pub enum Instance {
    Device { name: String, device: Device, nets: Vec<String> },
    Cell { name: String, cell: String, nets: Vec<String> },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str, ports: &[&str]) -> Cell {
        Cell { name: name.into(), ports: ports.iter().map(|p| p.to_string()).collect(), instances: Vec::new() }
    }

    /// Adds a kit device; nets in the order of Device::terminals.
    pub fn device(&mut self, name: &str, device: Device, nets: &[&str]) {
        assert_eq!(nets.len(), device.terminals().len(), "{name}: wrong terminal count");
        self.instances.push(Instance::Device { name: name.into(), device, nets: nets.iter().map(|n| n.to_string()).collect() });
    }

    pub fn find(&self, name: &str) -> Option<&Device> {
        self.instances.iter().find_map(|i| match i {
            Instance::Device { name: n, device, .. } if n == name => Some(device),
            _ => None,
        })
    }

    /// The SPICE subcircuit; devices are subcircuits of the kit, so every instance is an X line.
    pub fn spice(&self) -> String {
        let mut out = String::new();
        writeln!(out, ".subckt {} {}", self.name, self.ports.join(" ")).unwrap();
        for instance in &self.instances {
            match instance {
                Instance::Device { name, device, nets } => {
                    writeln!(out, "X{} {} {} {}", name, nets.join(" "), device.model(), device.params()).unwrap()
                }
                Instance::Cell { name, cell, nets } => writeln!(out, "X{} {} {}", name, nets.join(" "), cell).unwrap(),
            }
        }
        writeln!(out, ".ends {}", self.name).unwrap();
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn um_prints_grid_values() {
        assert_eq!(um(2.0), "2");
        assert_eq!(um(0.45), "0.45");
        assert_eq!(um(12.345), "12.345");
    }

    #[test]
    fn spice_lines_follow_terminal_order() {
        let mut cell = Cell::new("x", &["A", "B"]);
        cell.device("M1", Device::HvNmos { w_um: 4.0, l_um: 1.0, ng: 2 }, &["A", "B", "VSS", "VSS"]);
        assert!(cell.spice().contains("XM1 A B VSS VSS sg13_hv_nmos w=4u l=1u ng=2"));
    }
}
