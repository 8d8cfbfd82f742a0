//! Sizing of the OTA by design equations on the gm/ID tables (data/, made by `azuslope characterise`).
//!
//! Currents: IBIAS into the PMOS diode MB; the tail MT and the driver M7 share MB's finger width
//! and length, so the finger ratios (2 and 6) set the tail and second-stage currents.
//! Gain: A = gm2/(gds2 + gds4) x gm6/(gds6 + gds7), each device at its own |Vds|: OUT at vdd/2
//! (the bench's servo), X1 at the sink's Vgs, TAIL at the input common mode plus |Vgs2|.
//! UGF: where |A| = 1, from gm2/(2 pi Cc) with p2 and z. PM = 90 - atan(UGF/p2) - atan(UGF/z),
//! p2 = gm6 Cc/(2 pi (Cx Cout + Cc (Cx + Cout))) with Cout = cload + CF CIN/(CF + CIN) and Cx = cgg of
//! the sink (gm6/(2 pi (Cout + Cx)) for Cc much larger than Cx), z = gm6/(2 pi Cc) (right half plane).
//! Body effect of the input pair: its bulk is at VDD, so |Vgs2| is taken from the PMOS tables at
//! |Vsb| = vdd - V(TAIL) (about 0.4 V more than at Vsb = 0 at tt, ngspice op of the input pair).
//! ICMR: the input pair's drains sit at the load's Vgs (N1) and at X1, its source at vcm + |Vgs2|, so
//! icmr_min = max(V(N1), V(X1)) + 2/(gm/ID)2 - |Vgs2| (M1/M2 leave saturation) and
//! icmr_max = vdd - 2/(gm/ID)T - |Vgs2| (the tail leaves saturation), |Vgs2| at each end's |Vsb|.
//! Output range: the lowest and highest OUT where the open-loop gain, every device at its own |Vds|
//! on the tables, is at least output_gain_db_min (the measure of ota_swing); an end past the tables'
//! lowest |Vds| (0.1 V from a rail) is put at that |Vds|, a bound.
//! Slew: the first stage gives Cc at most the tail current; with X1 pulled low the driver charges
//! Cout + Cc, with X1 pulled up the sink (its gate at TAIL at most) discharges it: rising =
//! min(Itail/Cc, I7/(Cout + Cc)), falling = min(Itail/Cc, (I6max - I7)/(Cout + Cc)).
//! Left out: drain junction and overlap capacitances, Cc's bottom-plate parasitic, the mirror pole at
//! N1 and the gmb of every device.
//! Search: lengths and inversion levels from small discrete sets (the plan's gain split: input pair
//! and load short, output sink long), the smallest gate-plus-plate area whose worst predicted corner
//! meets gain_db_min + gain_margin_db and pm_deg_min; Cc is the smallest square plate that meets the PM.
//! The area minimiser's floorplan (sink fingers, plate aspect) is predicted again and judged on every
//! constraint at every corner, with the search's own margins, before it is returned.

mod constraints;
mod equations;
mod search;

pub use crate::sizing::choice::Choice;
pub use crate::sizing::grid::{fingers, on_grid, CC_SIDE_MAX_UM, CC_SIDE_MIN_UM, FINGER_W_MAX_UM, FINGER_W_MIN_UM, FINGER_W_SIZING_MIN_UM, GRID_UM};
pub use constraints::*;
pub use equations::*;
pub use search::*;

/// The committed design: the devices of cells/ota.spice, read back so that they make exactly that netlist.
#[cfg(test)]
fn committed_design(spec: &crate::spec::Spec) -> crate::blocks::ota::OtaParams {
    use crate::blocks::ota::{circuit, Mos, OtaParams};
    let text = std::fs::read_to_string(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells/ota.spice")).unwrap();
    let line = |name: &str| text.lines().find(|l| l.split_whitespace().next() == Some(name)).unwrap_or_else(|| panic!("no {name} in cells/ota.spice"));
    let value = |name: &str, key: &str| -> f64 {
        let word = line(name).split_whitespace().find_map(|w| w.strip_prefix(key)).unwrap_or_else(|| panic!("{name} has no {key}"));
        word.trim_end_matches('u').parse().unwrap()
    };
    let mos = |name: &str| Mos { w_um: value(name, "w="), l_um: value(name, "l="), ng: value(name, "ng=") as u32 };
    let params = OtaParams {
        ibias_a: spec.ota.ibias_ua * 1e-6,
        bias: mos("XMB"),
        tail: mos("XMT"),
        input: mos("XM2"),
        load: mos("XM4"),
        sink: mos("XM6"),
        driver: mos("XM7"),
        cc_w_um: value("XCC", "w="),
        cc_l_um: value("XCC", "l="),
    };
    // below the file's first line, the generated note
    assert_eq!(text.split_once('\n').unwrap().1, circuit(&params).spice());
    params
}
