use crate::blocks::ota::Mos;

/// Plate side: at least MIM.a (1.14 um), at most 75 um so the plate stays under MIM.g, 5625 um2
/// (SG13G2 Layout Rules, Section 6.11 MIM).
pub const CC_SIDE_MIN_UM: f64 = 1.14;
pub const CC_SIDE_MAX_UM: f64 = 75.0;
/// Drawing grid and the finger widths the generators draw.
pub const GRID_UM: f64 = 0.005;
pub const FINGER_W_MIN_UM: f64 = 0.5;
pub const FINGER_W_MAX_UM: f64 = 10.0;
/// Narrowest finger that sizing takes: the tables are swept at 10 um fingers, and below about 2 um
/// the hv devices' narrow-width effect moves gds/ID away from them (sg13_hv_nmos, L 0.5 um, Vgs = Vds
/// = 0.75 V, tt, one op run: +2% at 2 um, +11% at 1 um, +31% at 0.5 um).
pub const FINGER_W_SIZING_MIN_UM: f64 = 2.0;

/// A length on the 5 nm grid.
pub fn on_grid(um: f64) -> f64 {
    (um / GRID_UM).round() * GRID_UM
}

/// A device of total width `w_um`: as few fingers as keep each at most 10 um, each on the grid and at least 0.5 um.
pub fn fingers(w_um: f64, l_um: f64) -> Mos {
    let ng = (w_um / FINGER_W_MAX_UM - 1e-9).ceil().max(1.0) as u32;
    let finger = on_grid(w_um / ng as f64).clamp(FINGER_W_MIN_UM, FINGER_W_MAX_UM);
    Mos { w_um: finger * ng as f64, l_um, ng }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fingers_stay_on_grid_and_in_limits() {
        let m = fingers(10.0, 1.0);
        assert_eq!((m.ng, m.finger_w_um()), (1, 10.0));
        // just past 10 um: two fingers
        let m = fingers(10.01, 1.0);
        assert_eq!(m.ng, 2);
        assert!((m.finger_w_um() - 5.005).abs() < 1e-9);
        // below 0.5 um: one finger of 0.5 um
        let m = fingers(0.3, 1.0);
        assert_eq!((m.ng, m.w_um), (1, 0.5));
        for w in [0.5, 0.737, 3.3333, 17.77, 41.0] {
            let m = fingers(w, 1.0);
            let f = m.finger_w_um();
            assert!((f / GRID_UM - (f / GRID_UM).round()).abs() < 1e-6 && (FINGER_W_MIN_UM..=FINGER_W_MAX_UM).contains(&f), "{w}: {m:?}");
        }
    }
}
