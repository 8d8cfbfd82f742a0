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
