use super::primitives::spread;
use super::{Drawn, Rect};
use crate::tech::sg13g2::{self as t, *};

/// Poly beyond each end of the body: the contact row, Rppd.c away from SalBlock, with its Cnt.d enclosure.
pub const HEAD: i64 = RPPD_C + CNT_A + CNT_D;
/// Height of the Metal1 over a head: the contact with its M1.c1 endcap on both sides.
pub const HEAD_M1: i64 = CNT_A + 2 * M1_C1;

/// An rppd segment drawn upright: the body from (0, 0) to (w, l), a contact head above and below.
#[derive(Clone, Debug)]
pub struct Rppd {
    pub drawn: Drawn,
    /// Poly under SalBlock, the extent that LVS reads as w x l.
    pub body: Rect,
    /// Metal1 over the top head.
    pub top: Rect,
    /// Metal1 over the bottom head.
    pub bottom: Rect,
}

/// A netlist length in nm; it must lie on the drawing grid to be drawn exactly.
fn exact_nm(um: f64, what: &str) -> Result<i64, String> {
    let nm = t::nm(um);
    if (nm as f64 - um * 1000.0).abs() > 0.01 {
        return Err(format!("rppd {what} {um} um is off the {GRID} nm drawing grid"));
    }
    Ok(nm)
}

/// One rppd of w x l (um, as in the netlist), with pSD, EXTBlock, SalBlock and PolyRes over it.
pub fn draw(w_um: f64, l_um: f64) -> Result<Rppd, String> {
    let w = exact_nm(w_um, "width")?;
    let l = exact_nm(l_um, "length")?;
    if w < RPPD_A {
        return Err(format!("rppd width {w_um} um is under the kit's minimum of {} um (Rppd.a)", RPPD_A as f64 / 1000.0));
    }
    if l < RPPD_E {
        return Err(format!("rppd length {l_um} um is under the kit's minimum of {} um (Rppd.e)", RPPD_E as f64 / 1000.0));
    }

    let mut d = Drawn::new("rppd");
    let body = Rect::new(0, 0, w, l);
    let poly = Rect::new(0, -HEAD, w, l + HEAD);
    d.add(GATPOLY, poly);
    d.add(POLYRES, body);
    d.add(SALBLOCK, Rect::new(-SAL_C, 0, w + SAL_C, l));
    d.add(PSD, poly.grow(RPPD_B));
    d.add(EXTBLOCK, poly.grow(RPPD_D));

    // Contact heads
    let xs = spread(0, w, CNT_A, CNT_D, CNT_B);
    let mut head = |cy: i64| {
        for x in &xs {
            d.add(CONT, Rect::centred(*x, cy, CNT_A, CNT_A));
        }
        let metal = Rect::new(0, cy - CNT_A / 2 - M1_C1, w, cy - CNT_A / 2 - M1_C1 + HEAD_M1);
        d.add(METAL1, metal);
        metal
    };
    let top = head(l + RPPD_C + CNT_A / 2);
    let bottom = head(-RPPD_C - CNT_A / 2);
    Ok(Rppd { drawn: d, body, top, bottom })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn overlap(a: &Rect, b: &Rect) -> Option<Rect> {
        let r = Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }

    fn on(d: &Drawn, layer: Layer) -> Vec<Rect> {
        d.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect()
    }

    #[test]
    fn body_is_the_netlist_size() {
        for (w_um, l_um, w, l) in [(0.5, 7.89, 500, 7890), (1.0, 10.0, 1000, 10000), (2.35, 0.5, 2350, 500)] {
            let r = draw(w_um, l_um).unwrap();
            let poly = on(&r.drawn, GATPOLY);
            let salblock = on(&r.drawn, SALBLOCK);
            assert_eq!((poly.len(), salblock.len()), (1, 1));
            let body = overlap(&poly[0], &salblock[0]).unwrap();
            assert_eq!((body.width(), body.height()), (w, l));
            assert_eq!(body, r.body);
            assert_eq!(on(&r.drawn, POLYRES), vec![body]);
        }
    }

    #[test]
    fn contacts_sit_exactly_rppd_c_from_the_body() {
        let r = draw(1.0, 3.0).unwrap();
        let contacts = on(&r.drawn, CONT);
        // A 1 um head holds three contacts: 1000 - 2 * 70 = 860 nm of room, 3 * 160 + 2 * 180 = 840 nm used.
        assert_eq!(contacts.len(), 6);
        for c in &contacts {
            let gap = if c.y0 > r.body.y1 { c.y0 - r.body.y1 } else { r.body.y0 - c.y1 };
            assert_eq!(gap, RPPD_C);
        }
        assert_eq!(contacts.iter().filter(|c| c.y0 > r.body.y1).count(), 3);
    }

    #[test]
    fn refuses_sizes_under_the_rules() {
        assert!(draw(0.45, 5.0).unwrap_err().contains("Rppd.a"));
        assert!(draw(0.5, 0.4).unwrap_err().contains("Rppd.e"));
        assert!(draw(0.5, 7.891).unwrap_err().contains("grid"));
    }
}
