use crate::blocks::ota::Mos;
use crate::blocks::parts::nmos;
use crate::circuit::{Cell, Device};

/// Fine segments above the coarse ones; the last trim tap is at their foot.
pub const FINE: u32 = 12;
/// The fine tap of each trim code 0 to 4: Delta = (8 + code) tenths of the nominal offset.
pub const TAPS: [u32; 5] = [8, 9, 10, 11, 12];
/// The trim code that sits on the nominal offset.
pub const NOMINAL_CODE: u32 = 2;
/// The string's foot, the drain and gate of the diode it stands on.
pub const FOOT: &str = "SFOOT";

/// rppd segments of width w: `FINE` fine ones of fine_l, then `coarse` of coarse_l down to the
/// foot, and the NMOS diode from the foot to VSS.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct OffsetStringParams {
    pub segment_w_um: f64,
    pub fine_l_um: f64,
    pub coarse_l_um: f64,
    pub coarse: u32,
    pub diode: Mos,
}

impl OffsetStringParams {
    /// Every segment's length from T0 down.
    pub fn lengths(&self) -> Vec<f64> {
        (0..FINE).map(|_| self.fine_l_um).chain((0..self.coarse).map(|_| self.coarse_l_um)).collect()
    }
}

/// The net at the foot of segment `i` (from 1): F1 to F12 below the fine ones, S13 on, the foot at the bottom.
pub fn junction(i: u32, total: u32) -> String {
    match i {
        0 => "T0".into(),
        n if n == total => FOOT.into(),
        n if n <= FINE => format!("F{n}"),
        n => format!("S{n}"),
    }
}

/// The fine tap that trim code `code` selects; every code past the last selects the last tap.
pub fn tap_of_code(code: u32) -> u32 {
    TAPS[(code as usize).min(TAPS.len() - 1)]
}

/// Adds the string's segments and its diode to a cell (the tap switches belong to the SC stage).
pub fn add(c: &mut Cell, p: &OffsetStringParams) {
    let lengths = p.lengths();
    let total = lengths.len() as u32;
    for (i, l_um) in lengths.iter().enumerate() {
        let i = i as u32;
        let rppd = Device::Rppd { w_um: p.segment_w_um, l_um: *l_um };
        c.device(&format!("R{}", i + 1), rppd, &[&junction(i, total), &junction(i + 1, total), "VSS"]);
    }
    c.device("MNF", nmos(&p.diode), &[FOOT, FOOT, "VSS", "VSS"]);
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn junctions_name_the_taps() {
        assert_eq!([0, 1, 8, 12, 13, 61].map(|i| junction(i, 61)), ["T0", "F1", "F8", "F12", "S13", "SFOOT"]);
        assert_eq!([0, 2, 4, 5, 7].map(tap_of_code), [8, 10, 12, 12, 12]);
    }

    #[test]
    fn the_string_runs_fine_then_coarse_down_to_its_diode() {
        let diode = Mos { w_um: 1.2, l_um: 1.0, ng: 1 };
        let p = OffsetStringParams { segment_w_um: 0.5, fine_l_um: 0.55, coarse_l_um: 7.89, coarse: 49, diode };
        let mut c = Cell::new("s", &["VSS"]);
        add(&mut c, &p);
        let text = c.spice();
        assert!(text.contains("XR1 T0 F1 VSS rppd w=0.5u l=0.55u"), "{text}");
        assert!(text.contains("XR12 F11 F12 VSS rppd w=0.5u l=0.55u"), "{text}");
        assert!(text.contains("XR13 F12 S13 VSS rppd w=0.5u l=7.89u"), "{text}");
        assert!(text.contains("XR61 S60 SFOOT VSS rppd w=0.5u l=7.89u"), "{text}");
        assert!(text.contains("XMNF SFOOT SFOOT VSS VSS sg13_hv_nmos w=1.2u l=1u ng=1"), "{text}");
        // the diode is the only device on the foot besides the last segment
        assert_eq!(text.lines().filter(|l| l.split_whitespace().any(|n| n == "SFOOT")).count(), 2, "{text}");
    }
}
