use super::{Drawn, Rect};
use crate::tech::sg13g2::{self as t, *};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum MosKind {
    N,
    P,
}

/// Width of the end source/drain region: Activ enclosure, contact, contact-to-gate space.
pub const END_SD: i64 = CNT_C + CNT_A + CNT_F;
/// Width of an inner source/drain region between two gates.
pub const INNER_SD: i64 = 2 * CNT_F + CNT_A;
/// Width of a source/drain Metal1 strip: a Via1 with its endcap enclosure on both sides.
pub const STRIP_W: i64 = VIA_A + 2 * VIA_C1;
/// Height of the gate strap, the source bus and the drain bus.
pub const BUS_H: i64 = VIA_A + 2 * VIA_C1;
/// Gap from the top of Activ to the gate bar (poly), keeping its contacts Cnt.e from Activ.
pub const BAR_GAP: i64 = 250;
/// Height of the gate bar: a contact and its poly enclosure on both sides.
pub const BAR_H: i64 = CNT_A + 2 * CNT_D;

/// A drawn MOS device and the places where its terminals can be reached.
#[derive(Clone, Debug)]
pub struct Mos {
    pub drawn: Drawn,
    /// x extent of the device and its buses, from 0.
    pub width: i64,
    /// Metal1 gate strap over the gate bar.
    pub gate: Rect,
    /// Metal1 source bus below Activ.
    pub source: Rect,
    /// Metal2 drain bus across the device.
    pub drain: Rect,
    /// Activ of the device.
    pub activ: Rect,
}

/// The x of the centre of source/drain column j (0..=ng).
fn column_x(j: i64, ng: i64, l: i64) -> i64 {
    if j == 0 {
        CNT_C + CNT_A / 2
    } else if j == ng {
        END_SD + ng * l + (ng - 1) * INNER_SD + CNT_F + CNT_A / 2
    } else {
        END_SD + j * l + (j - 1) * INNER_SD + INNER_SD / 2
    }
}

/// Evenly spread contact (or via) centres along [lo, hi] of size `a`, enclosure `enc`, space `space`.
pub fn spread(lo: i64, hi: i64, a: i64, enc: i64, space: i64) -> Vec<i64> {
    let room = hi - lo - 2 * enc;
    if room < a {
        return Vec::new();
    }
    let n = (room - a) / (a + space) + 1;
    let used = n * a + (n - 1) * space;
    let start = lo + enc + (room - used) / 2 / t::GRID * t::GRID;
    (0..n).map(|i| start + i * (a + space) + a / 2).collect()
}

/// An hv MOS with `ng` fingers of width `wf`, gate length `l` (nm), Activ from y = `ya`.
/// Source columns (even) reach down to the source bus at `source_y` (y0, y1); drain columns (odd)
/// go up to Metal2 through a Via1 each; the gates join in a poly bar above Activ with a Metal1 strap.
/// The gate strap and both buses run over at least `reach` nm, so that a narrow device still has
/// room for one riser per terminal. NMOS and PMOS draw alike here: the row draws the pSD of its P
/// devices once, since pSD.b would forbid a gap between neighbours.
pub fn mos(wf: i64, l: i64, ng: i64, ya: i64, source_y: (i64, i64), reach: i64) -> Mos {
    let mut d = Drawn::new("mos");
    let device = 2 * END_SD + ng * l + (ng - 1) * INNER_SD;
    let width = device.max(reach);
    let activ = Rect::new(0, ya, device, ya + wf);
    d.add(ACTIV, activ);
    let bar = Rect::new(END_SD, ya + wf + BAR_GAP, END_SD + ng * l + (ng - 1) * INNER_SD, ya + wf + BAR_GAP + BAR_H);
    for i in 0..ng {
        let gx = END_SD + i * (l + INNER_SD);
        d.add(GATPOLY, Rect::new(gx, ya - GAT_C, gx + l, bar.y0));
    }
    d.add(GATPOLY, bar);
    for x in spread(bar.x0, bar.x1, CNT_A, CNT_D, CNT_B) {
        d.add(CONT, Rect::centred(x, bar.cy(), CNT_A, CNT_A));
    }
    let gate = Rect::new(0, bar.cy() - BUS_H / 2, width, bar.cy() - BUS_H / 2 + BUS_H);
    d.add(METAL1, gate);
    let contacts_y = spread(ya, ya + wf, CNT_A, CNT_C, CNT_B);
    let (c_lo, c_hi) = (contacts_y[0] - CNT_A / 2, contacts_y[contacts_y.len() - 1] + CNT_A / 2);
    let drain_y = ya + t::half(wf);
    let drain = Rect::new(0, drain_y - BUS_H / 2, width, drain_y - BUS_H / 2 + BUS_H);
    let source = Rect::new(0, source_y.0, width, source_y.1);
    d.add(METAL1, source);
    d.add(METAL2, drain);
    for j in 0..=ng {
        let x = column_x(j, ng, l);
        for y in &contacts_y {
            d.add(CONT, Rect::centred(x, *y, CNT_A, CNT_A));
        }
        let mut top = (c_hi + M1_C1).max(drain_y + VIA_A / 2 + VIA_C1);
        let mut bottom = (c_lo - M1_C1).min(drain_y - VIA_A / 2 - VIA_C1);
        // the drain strip of a finger with one contact row falls short of M1.d
        let short = (M1_D_NM2 + STRIP_W - 1) / STRIP_W - (top - bottom);
        if j % 2 == 1 && short > 0 {
            let grow = t::snap_up((short + 1) / 2);
            top += grow;
            bottom -= grow;
        }
        if j % 2 == 0 {
            d.add(METAL1, Rect::new(x - STRIP_W / 2, source.y0, x + STRIP_W / 2, top));
        } else {
            d.add(METAL1, Rect::new(x - STRIP_W / 2, bottom, x + STRIP_W / 2, top));
            d.add(VIA1, Rect::centred(x, drain_y, VIA_A, VIA_A));
        }
    }
    Mos { drawn: d, width, gate, source, drain, activ }
}

/// Ties a device whose every terminal is the rail to its source bus in Metal1: each column runs
/// from the source bus up to the gate strap, and the drain bus and its vias go, so that the device
/// takes no riser.
pub fn tie(m: &mut Mos) {
    let (source, gate) = (m.source, m.gate);
    m.drawn.shapes.retain(|(l, _)| *l != METAL2 && *l != VIA1);
    for (l, r) in m.drawn.shapes.iter_mut() {
        if *l == METAL1 && *r != source && *r != gate {
            *r = Rect::new(r.x0, source.y0, r.x1, gate.y1);
        }
    }
}

/// A tap strip (substrate tie for `N` rows, well tie for `P` rows) from x0 to x1 at y0, with its
/// Metal1 rail; returns the drawing and the rail.
pub fn tap(kind: MosKind, x0: i64, x1: i64, y0: i64) -> (Drawn, Rect) {
    let mut d = Drawn::new("tap");
    let h = CNT_A + 2 * CNT_C;
    let activ = Rect::new(x0, y0, x1, y0 + h);
    d.add(ACTIV, activ);
    if kind == MosKind::N {
        // A substrate tie is P+: pSD.c1 enclosure in PWell, at least pSD.a wide.
        d.add(PSD, activ.grow(PSD_C1.max((PSD_A - h + 1) / 2)));
    }
    for x in spread(x0, x1, CNT_A, CNT_C, CNT_B) {
        d.add(CONT, Rect::centred(x, activ.cy(), CNT_A, CNT_A));
    }
    let rail = Rect::new(x0, activ.cy() - BUS_H / 2, x1, activ.cy() - BUS_H / 2 + BUS_H);
    d.add(METAL1, rail);
    (d, rail)
}

/// Pad size of a Metal2 landing between a Via1 and a Via2 (Mn.d area).
pub const M2_PAD: i64 = 390;
/// Width of a routing wire on Metal3 and Metal4: a via with its endcap enclosure on both sides.
pub const WIRE_W: i64 = VIA_A + 2 * VIA_C1;

/// Via1 + Metal2 pad + Via2 at (x, y): from a Metal1 shape up to Metal3.
pub fn stack_m1_m3(d: &mut Drawn, x: i64, y: i64) {
    d.add(VIA1, Rect::centred(x, y, VIA_A, VIA_A));
    d.add(METAL2, Rect::centred(x, y, M2_PAD, M2_PAD));
    d.add(VIA2, Rect::centred(x, y, VIA_A, VIA_A));
}

/// A cap_cmim with a MIM plate of w x h at (x0, y0): Metal5 bottom plate (MIM.c), Vmim array,
/// TopMetal1 top plate inside the MIM. Returns (drawing, bottom plate, top plate).
pub fn cmim(x0: i64, y0: i64, w: i64, h: i64) -> (Drawn, Rect, Rect) {
    let mut d = Drawn::new("cmim");
    let mim = Rect::new(x0, y0, x0 + w, y0 + h);
    d.add(MIM, mim);
    let bottom = mim.grow(MIM_C);
    d.add(METAL5, bottom);
    // Vmim kept MIM.d + 120 nm inside the MIM so that the TopMetal1 plate (TV1.d around the vias) stays inside it.
    let inset = MIM_D + 120;
    let xs = spread(mim.x0 + inset, mim.x1 - inset, TV1_A, 0, TV1_B);
    let ys = spread(mim.y0 + inset, mim.y1 - inset, TV1_A, 0, TV1_B);
    for x in &xs {
        for y in &ys {
            d.add(VMIM, Rect::centred(*x, *y, TV1_A, TV1_A));
        }
    }
    let top = Rect::new(xs[0] - TV1_A / 2 - TV1_D, ys[0] - TV1_A / 2 - TV1_D, xs[xs.len() - 1] + TV1_A / 2 + TV1_D, ys[ys.len() - 1] + TV1_A / 2 + TV1_D);
    // one row of Vmim, on a plate under about 2.2 um, leaves the TopMetal1 plate under TM1.a
    let widen = |lo: i64, hi: i64| {
        let grow = t::snap_up(((TM1_A - (hi - lo)).max(0) + 1) / 2);
        (lo - grow, hi + grow)
    };
    let ((x0, x1), (y0, y1)) = (widen(top.x0, top.x1), widen(top.y0, top.y1));
    let top = Rect::new(x0, y0, x1, y1);
    d.add(TOPMETAL1, top);
    (d, bottom, top)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spread_places_the_centres_evenly() {
        // 860 nm of room holds three 160 nm contacts 180 nm apart, 20 nm left over and split
        assert_eq!(spread(0, 1000, 160, 70, 180), vec![160, 500, 840]);
        assert_eq!(spread(100, 350, 160, 30, 180), vec![225]);
        assert!(spread(0, 250, 160, 70, 180).is_empty());
    }

    #[test]
    fn mos_width_counts_fingers() {
        let m = mos(1000, 500, 2, 900, (460, 720), 0);
        assert_eq!(m.width, 2 * END_SD + 2 * 500 + INNER_SD);
        assert_eq!(m.drawn.shapes.iter().filter(|(l, _)| *l == VIA1).count(), 1);
    }

    #[test]
    fn a_finger_with_one_contact_row_keeps_m1_d() {
        let m = mos(500, 450, 1, 995, (475, 765), 1430);
        for (_, r) in m.drawn.shapes.iter().filter(|(l, _)| *l == METAL1) {
            assert!(r.width() * r.height() >= M1_D_NM2, "{r:?}");
        }
    }

    #[test]
    fn a_short_plate_keeps_tm1_a_inside_its_mim() {
        for h in [1800, 2060, 2285, 5000] {
            let (d, _, top) = cmim(0, 0, 7500, h);
            let mim = d.shapes.iter().find(|(l, _)| *l == MIM).map(|(_, r)| *r).unwrap();
            assert!(top.width() >= TM1_A && top.height() >= TM1_A, "{h}: {top:?}");
            assert!(top.x0 >= mim.x0 && top.y0 >= mim.y0 && top.x1 <= mim.x1 && top.y1 <= mim.y1, "{h}: {top:?}");
        }
    }

    #[test]
    fn a_tied_device_has_every_column_on_the_source_bus_and_the_gate_strap() {
        let mut m = mos(1000, 4000, 2, 900, (460, 720), 0);
        tie(&mut m);
        assert!(!m.drawn.shapes.iter().any(|(l, _)| *l == METAL2 || *l == VIA1));
        let columns: Vec<&Rect> = m.drawn.shapes.iter().filter(|(l, r)| *l == METAL1 && *r != m.source && *r != m.gate).map(|(_, r)| r).collect();
        assert_eq!(columns.len(), 3);
        for r in columns {
            assert_eq!((r.y0, r.y1), (m.source.y0, m.gate.y1));
        }
    }
}
