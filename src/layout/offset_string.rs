use super::primitives::{M2_PAD, MosKind, tap};
use super::route::Access;
use super::rppd::{self, HEAD_M1};
use super::{Drawn, Pin, Rect};
use crate::tech::sg13g2::{self as t, *};

/// Poly gap between neighbouring segments: SalBlock reaches Sal.c past its poly and stays Sal.d from the next.
pub const GAP: i64 = SAL_C + SAL_D;
/// Length of an access bar: 1 um of span for the router's pad centre, and the pad itself.
pub const BAR_L: i64 = 1000 + M2_PAD;

/// Adds the shapes of `from` moved by (dx, dy).
fn place(into: &mut Drawn, from: &Drawn, dx: i64, dy: i64) {
    for (layer, r) in &from.shapes {
        into.add(*layer, r.shift(dx, dy));
    }
}

/// Equal rppd segments of w x l, as a serpentine.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Serpentine {
    pub segment_w_um: f64,
    pub segment_l_um: f64,
    pub segments: u32,
}

/// The offset string: `segments` equal rppd side by side, joined at the bottom and the top in turn,
/// over a substrate tie. T0 is reached on the top edge of the block, T1 and VSS on its bottom edge.
pub fn draw(p: &Serpentine) -> Result<(Drawn, Vec<Access>), String> {
    if p.segments < 2 {
        return Err(format!("the offset string needs at least 2 segments, not {}", p.segments));
    }
    let segment = rppd::draw(p.segment_w_um, p.segment_l_um)?;
    let n = p.segments as i64;
    let last = n - 1;
    let w = segment.body.width();
    let pitch = w + GAP;
    let top = |i: i64| segment.top.shift(i * pitch, 0);
    let bottom = |i: i64| segment.bottom.shift(i * pitch, 0);

    // Segments, implants merged over the row
    let mut d = Drawn::new("offset_string");
    for i in 0..n {
        place(&mut d, &segment.drawn, i * pitch, 0);
    }
    // Neighbours' pSD, EXTBlock and SalBlock are closer than pSD.b, EXTB.b and Sal.b, so each becomes one shape.
    let implants = [PSD, EXTBLOCK, SALBLOCK];
    let merged: Vec<(Layer, Rect)> = implants
        .iter()
        .map(|layer| (*layer, d.shapes.iter().filter(|(l, _)| l == layer).map(|(_, r)| *r).reduce(|a, b| a.union(&b)).unwrap()))
        .collect();
    d.shapes.retain(|(l, _)| !implants.contains(l));
    for (layer, r) in merged {
        d.add(layer, r);
    }
    let row = d.bbox();

    // Straps from segments 2 and 3 on, top and bottom in turn (1 and 2 join in T1's metal)
    for k in 1..last {
        let strap = if k % 2 == 0 { bottom(k).union(&bottom(k + 1)) } else { top(k).union(&top(k + 1)) };
        d.add(METAL1, strap);
    }

    // Substrate tie from beside T1 to the row's end, all of it EXTB.c below the row's EXTBlock
    // (pSD.b to the row's pSD follows, as both enclose the poly alike).
    // With an even count the last free head is on top, and a wire down the right side joins it to the tie.
    let end_up = n % 2 == 0;
    let wire_x0 = last * pitch + w + M1_E;
    let tie_x0 = pitch + w + M1_E;
    let tie_x1 = (if end_up { wire_x0 + HEAD_M1 } else { last * pitch + w }).max(tie_x0 + BAR_L);
    let (tie, rail) = tap(MosKind::N, tie_x0, tie_x1, 0);
    let dy = row.y0 - EXTB_C - tie.bbox().y1;
    place(&mut d, &tie, 0, dy);
    let rail = rail.shift(0, dy);
    let band = (rail.cy() - t::half(M2_PAD), rail.cy() - t::half(M2_PAD) + M2_PAD);

    // T0: the first segment's top head, reaching left of the row
    let left = w - BAR_L;
    let head = top(0);
    let t0 = Rect::new(left, head.cy() - t::half(M2_PAD), head.x1, head.cy() - t::half(M2_PAD) + M2_PAD);
    d.add(METAL1, t0);

    // T1: the first strap, reaching left and down to the tie's height
    let t1 = Rect::new(left, band.0, bottom(1).x1, band.1);
    d.add(METAL1, Rect::new(left, band.0, bottom(1).x1, bottom(0).y1));

    // VSS: the rail widened for the router's pad, and the last free head
    let vss = Rect::new(rail.x0, band.0, rail.x1, band.1);
    d.add(METAL1, vss);
    if end_up {
        d.add(METAL1, Rect::new(top(last).x0, top(last).y0, wire_x0 + HEAD_M1, top(last).y1));
        d.add(METAL1, Rect::new(wire_x0, band.0, wire_x0 + HEAD_M1, top(last).y1));
    } else {
        d.add(METAL1, Rect::new(bottom(last).x0, band.0, bottom(last).x1, bottom(last).y1));
    }

    let ports = [("T0", t0), ("T1", t1), ("VSS", vss)];
    for (net, bar) in ports {
        d.pins.push(Pin { net: net.into(), layer: METAL1, rect: bar });
    }
    let origin = d.outline();
    d.to_origin();
    let accesses = ports
        .iter()
        .map(|(net, bar)| {
            let bar = bar.shift(-origin.x0, -origin.y0);
            Access { net: net.to_string(), layer: METAL1, y: bar.cy(), span: (bar.x0 + t::half(M2_PAD), bar.x1 - t::half(M2_PAD)) }
        })
        .collect();
    Ok((d, accesses))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn params(w: f64, l: f64, segments: u32) -> Serpentine {
        Serpentine { segment_w_um: w, segment_l_um: l, segments }
    }

    fn on(d: &Drawn, layer: Layer) -> Vec<Rect> {
        d.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect()
    }

    fn inside(inner: &Rect, outer: &Rect) -> bool {
        outer.x0 <= inner.x0 && inner.x1 <= outer.x1 && outer.y0 <= inner.y0 && inner.y1 <= outer.y1
    }

    /// Metal1 pieces grouped by touch: the group of each rectangle.
    fn groups(metal: &[Rect]) -> Vec<usize> {
        let mut group: Vec<usize> = (0..metal.len()).collect();
        fn root(group: &mut Vec<usize>, i: usize) -> usize {
            let mut r = i;
            while group[r] != r {
                r = group[r];
            }
            group[i] = r;
            r
        }
        for a in 0..metal.len() {
            for b in a + 1..metal.len() {
                if metal[a].near(&metal[b], 1) {
                    let (ra, rb) = (root(&mut group, a), root(&mut group, b));
                    group[ra] = rb;
                }
            }
        }
        (0..metal.len()).map(|i| root(&mut group, i)).collect()
    }

    #[test]
    fn bodies_are_the_netlist_size() {
        for (w_um, l_um, w, l) in [(0.5, 7.89, 500, 7890), (1.2, 12.5, 1200, 12500)] {
            let (d, _) = draw(&params(w_um, l_um, 4)).unwrap();
            let salblock = on(&d, SALBLOCK);
            assert_eq!(salblock.len(), 1);
            let poly = on(&d, GATPOLY);
            assert_eq!(poly.len(), 4);
            for p in &poly {
                let s = &salblock[0];
                let body = Rect::new(p.x0.max(s.x0), p.y0.max(s.y0), p.x1.min(s.x1), p.y1.min(s.y1));
                assert_eq!((body.width(), body.height()), (w, l));
                assert!(on(&d, POLYRES).contains(&body));
            }
        }
    }

    #[test]
    fn pitch_keeps_the_rules_spacing() {
        // Pitch for w = 0.5 um: 0.5 + Sal.c 0.2 + Sal.d 0.2 = 0.9 um. The poly gap of 0.4 um keeps
        // Gat.b (0.18), and the heads, as wide as the poly, keep 0.4 um of Metal1 between nets.
        let (d, _) = draw(&params(0.5, 7.89, 50)).unwrap();
        let mut poly = on(&d, GATPOLY);
        poly.sort_by_key(|r| r.x0);
        assert_eq!(poly.len(), 50);
        for pair in poly.windows(2) {
            assert_eq!(pair[1].x0 - pair[0].x0, 900);
            assert_eq!(pair[1].x0 - pair[0].x1, SAL_C + SAL_D);
            assert!(pair[1].x0 - pair[0].x1 >= GAT_B);
        }

        // The tie's pSD is EXTB.c from the row's EXTBlock.
        let extblock = on(&d, EXTBLOCK);
        assert_eq!(extblock.len(), 1);
        let tie_psd: Vec<Rect> = on(&d, PSD).into_iter().filter(|r| !r.near(&extblock[0], 0)).collect();
        assert_eq!(tie_psd.len(), 1);
        assert_eq!(extblock[0].y0 - tie_psd[0].y1, EXTB_C);
    }

    #[test]
    fn accesses_lie_on_their_own_metal1() {
        for segments in [2, 3, 4, 5, 50] {
            let (d, accesses) = draw(&params(0.5, 7.89, segments)).unwrap();
            let metal = on(&d, METAL1);
            let group = groups(&metal);
            let mut nets: Vec<usize> = group.clone();
            nets.sort();
            nets.dedup();
            // T0, T1, S2 to S(n-1) and VSS
            assert_eq!(nets.len(), segments as usize + 1, "{segments} segments");

            // Different nets keep M1.e, the wide-line space, everywhere.
            for a in 0..metal.len() {
                for b in a + 1..metal.len() {
                    assert!(group[a] == group[b] || !metal[a].near(&metal[b], M1_E), "{:?} {:?}", metal[a], metal[b]);
                }
            }

            let outline = d.outline();
            let mut owners = Vec::new();
            for access in &accesses {
                let (lo, hi) = access.span;
                assert!(hi - lo >= 1000, "{} spans {} nm", access.net, hi - lo);
                let pin = d.pins.iter().find(|p| p.net == access.net).unwrap();
                let label = metal.iter().position(|m| inside(&Rect::new(pin.rect.cx(), pin.rect.cy(), pin.rect.cx() + 1, pin.rect.cy() + 1), m)).unwrap();
                owners.push(group[label]);
                for x in [lo, (lo + hi) / 2, hi] {
                    let pad = Rect::centred(x, access.y, M2_PAD, M2_PAD);
                    let under = metal.iter().position(|m| inside(&pad, m));
                    assert!(under.is_some_and(|i| group[i] == group[label]), "{} at x = {x}", access.net);
                    assert!(inside(&pad, &outline));
                    // Nothing of another net between the pad and its edge of the block
                    let up = access.net == "T0";
                    let column = if up { Rect::new(pad.x0, pad.y0, pad.x1, outline.y1) } else { Rect::new(pad.x0, outline.y0, pad.x1, pad.y1) };
                    for (i, m) in metal.iter().enumerate() {
                        assert!(group[i] == group[label] || !m.near(&column, 0), "{} at x = {x} meets {m:?}", access.net);
                    }
                }
            }
            owners.sort();
            owners.dedup();
            assert_eq!(owners.len(), 3);
            assert_eq!(outline.x0, 0);
            assert_eq!(outline.y0, 0);
        }
    }

    #[test]
    fn refuses_what_the_rules_do_not_allow() {
        for segments in [0, 1] {
            assert!(draw(&params(0.5, 7.89, segments)).unwrap_err().contains("at least 2 segments"));
        }
        assert!(draw(&params(0.4, 7.89, 50)).unwrap_err().contains("Rppd.a"));
        assert!(draw(&params(0.5, 0.3, 50)).unwrap_err().contains("Rppd.e"));
    }

    /// Writes the string to the GDS named by STRING_GDS, with STRING_SEGMENTS segments (default 50).
    #[test]
    #[ignore]
    fn writes_gds() {
        let path = std::env::var("STRING_GDS").expect("STRING_GDS names the GDS to write");
        let segments = std::env::var("STRING_SEGMENTS").map(|s| s.parse().unwrap()).unwrap_or(50);
        let (mut d, _) = draw(&params(0.5, 7.89, segments)).unwrap();
        d.name = "string".into();
        d.write_gds(std::path::Path::new(&path)).unwrap();
    }
}
