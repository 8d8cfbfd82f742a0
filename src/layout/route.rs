use super::primitives::{stack_m1_m3, M2_PAD, WIRE_W};
use super::{Drawn, Rect};
use crate::tech::sg13g2::*;
use std::collections::BTreeMap;

/// A place where a terminal can be reached: on Metal1 (gate strap, source bus), Metal2 (drain bus)
/// or Metal5 (a cap plate or its island), at height `y`, anywhere with x in `span`.
#[derive(Clone, Debug)]
pub struct Access {
    pub net: String,
    pub layer: Layer,
    pub y: i64,
    pub span: (i64, i64),
}

struct Placed {
    net: String,
    riser: Rect,
    /// Landing pad on Metal2 (from Metal1) or Metal4 (from Metal5).
    pad: Option<(Layer, Rect)>,
}

/// The net that a track stands for: a track named NET@k is a further track of NET, so its risers
/// may share x with those of NET.
fn net_of(track: &str) -> &str {
    track.split('@').next().unwrap_or(track)
}

/// Draws the risers, the via stacks and the tracks. `tracks` gives each net's track height;
/// `reach` gives x positions that a net's track must also cover (a connection drawn by the caller).
/// Returns each net's track and the x at which each access was taken, in the order given. Each
/// terminal gets its own Metal3 riser x and each net its own Metal4 track y; the risers may cross
/// devices and plates because devices use only Metal1 and Metal2 and plates only Metal5 and TopMetal1.
pub fn route(d: &mut Drawn, accesses: &[Access], tracks: &BTreeMap<String, i64>, reach: &BTreeMap<String, Vec<i64>>) -> Result<(BTreeMap<String, Rect>, Vec<i64>), String> {
    let mut placed: Vec<Placed> = Vec::new();
    let mut taken = Vec::new();
    let mut via_x: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    for a in accesses {
        let ty = *tracks.get(&a.net).ok_or_else(|| format!("net {} has no track", a.net))?;
        let (lo, hi) = a.span;
        // First fit from the left end of the span, on a 50 nm step, and the right end last.
        let mut candidates: Vec<i64> = (0..).map(|i| lo + 50 * i).take_while(|x| *x <= hi).collect();
        if candidates.last() != Some(&hi) {
            candidates.push(hi);
        }
        let fits = |x: i64| -> Option<Placed> {
            let riser = Rect::new(x - WIRE_W / 2, a.y.min(ty) - WIRE_W / 2, x + WIRE_W / 2, a.y.max(ty) + WIRE_W / 2);
            let pad = match a.layer {
                METAL1 => Some((METAL2, Rect::centred(x, a.y, M2_PAD, M2_PAD))),
                METAL5 => Some((METAL4, Rect::centred(x, a.y, M2_PAD, M2_PAD))),
                _ => None,
            };
            // A riser of the same net may share another's x, and so its Via3 on the track; a little
            // beside it the two vias would merge into one that is not square (V3.a) or stand
            // closer than the via space (V3.b), and the two risers closer than Mn.b.
            for p in &placed {
                let same = net_of(&p.net) == net_of(&a.net);
                if p.riser.near(&riser, MN_B) && !(same && p.riser.cx() == x) {
                    return None;
                }
                if let (Some((lq, q)), Some((lr, r))) = (&p.pad, &pad) {
                    if lq == lr && q.near(r, MN_B) && !(same && q == r) {
                        return None;
                    }
                }
            }
            Some(Placed { net: a.net.clone(), riser, pad })
        };
        let found = candidates.iter().find_map(|x| fits(*x).map(|p| (*x, p)));
        let (x, p) = found.ok_or_else(|| {
            let near: Vec<String> = placed.iter().filter(|q| q.riser.x0 <= hi + 1000 && q.riser.x1 >= lo - 1000).map(|q| format!("{} at x {}..{} y {}..{}", q.net, q.riser.x0, q.riser.x1, q.riser.y0, q.riser.y1)).collect();
            format!("no room for a riser of net {} at y = {} nm in x {}..{} nm (near: {})", a.net, a.y, lo, hi, near.join("; "))
        })?;
        match a.layer {
            METAL1 => stack_m1_m3(d, x, a.y),
            METAL2 => d.add(VIA2, Rect::centred(x, a.y, VIA_A, VIA_A)),
            METAL5 => {
                d.add(VIA4, Rect::centred(x, a.y, VIA_A, VIA_A));
                d.add(METAL4, Rect::centred(x, a.y, M2_PAD, M2_PAD));
                d.add(VIA3, Rect::centred(x, a.y, VIA_A, VIA_A));
            }
            other => return Err(format!("net {}: no access from {}", a.net, other.name)),
        }
        d.add(METAL3, p.riser);
        d.add(VIA3, Rect::centred(x, ty, VIA_A, VIA_A));
        via_x.entry(a.net.clone()).or_default().push(x);
        taken.push(x);
        placed.push(p);
    }
    let mut drawn_tracks = BTreeMap::new();
    for (net, ty) in tracks {
        let mut xs = via_x.get(net).cloned().unwrap_or_default();
        xs.extend(reach.get(net).cloned().unwrap_or_default());
        if xs.is_empty() {
            return Err(format!("net {net} has a track but nothing on it"));
        }
        let (x0, mut x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
        // A track is at least 1 um long: Mn.d area, and room for its port text.
        x1 = x1.max(x0 + 1000);
        let track = Rect::new(x0 - WIRE_W / 2, ty - WIRE_W / 2, x1 + WIRE_W / 2, ty + WIRE_W / 2);
        d.add(METAL4, track);
        drawn_tracks.insert(net.clone(), track);
    }
    Ok((drawn_tracks, taken))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn access(net: &str, y: i64, span: (i64, i64)) -> Access {
        Access { net: net.into(), layer: METAL2, y, span }
    }

    /// The Via3s' x on the track at `ty`.
    fn track_vias(d: &Drawn, ty: i64) -> Vec<i64> {
        d.shapes.iter().filter(|(l, r)| *l == VIA3 && r.cy() == ty).map(|(_, r)| r.cx()).collect()
    }

    #[test]
    fn same_net_risers_share_a_via_or_keep_the_via_space() {
        let tracks = BTreeMap::from([("A".to_string(), 5000)]);
        // the second access's first fit lies 30 nm beside the first's
        for (first, second) in [((0, 2000), (30, 2000)), ((30, 2000), (0, 2000))] {
            let mut d = Drawn::new("t");
            let (_, xs) = route(&mut d, &[access("A", 0, first), access("A", 9000, second)], &tracks, &BTreeMap::new()).unwrap();
            let dx = (xs[0] - xs[1]).abs();
            assert!(dx == 0 || dx >= WIRE_W + MN_B, "{xs:?}");
            let vias = track_vias(&d, 5000);
            assert_eq!(vias.len(), 2);
            assert!(vias[0] == vias[1] || (vias[0] - vias[1]).abs() >= VIA_A + VIA_B, "{vias:?}");
        }
        // a span that leaves only the 30 nm place fails rather than drawing merged vias
        let mut d = Drawn::new("t");
        let e = route(&mut d, &[access("A", 0, (0, 0)), access("A", 9000, (30, 30))], &tracks, &BTreeMap::new()).unwrap_err();
        assert!(e.contains("no room for a riser of net A"), "{e}");
        // the same place is taken again: one via shape on the track
        let mut d = Drawn::new("t");
        let (_, xs) = route(&mut d, &[access("A", 0, (0, 0)), access("A", 9000, (0, 0))], &tracks, &BTreeMap::new()).unwrap();
        assert_eq!(xs, [0, 0]);
    }

    #[test]
    fn a_further_track_of_a_net_may_share_its_risers() {
        let tracks = BTreeMap::from([("A".to_string(), 5000), ("A@2".to_string(), -5000)]);
        let mut d = Drawn::new("t");
        let (_, xs) = route(&mut d, &[access("A", 0, (0, 2000)), access("A@2", 0, (0, 2000))], &tracks, &BTreeMap::new()).unwrap();
        assert_eq!(xs, [0, 0]);
        // another net's riser keeps Mn.b
        let tracks = BTreeMap::from([("A".to_string(), 5000), ("B".to_string(), -5000)]);
        let mut d = Drawn::new("t");
        let (_, xs) = route(&mut d, &[access("A", 0, (0, 2000)), access("B", 0, (0, 2000))], &tracks, &BTreeMap::new()).unwrap();
        assert!(xs[1] - xs[0] >= WIRE_W + MN_B, "{xs:?}");
    }
}
