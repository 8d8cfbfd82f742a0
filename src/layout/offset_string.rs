use super::primitives::{M2_PAD, MosKind, WIRE_W, tap};
use super::route::Access;
use super::rppd::{self, HEAD_M1};
use super::{Drawn, Pin, Rect};
use crate::blocks::offset_string::{junction, OffsetStringParams, TAPS};
use crate::tech::sg13g2::{self as t, *};

/// Poly gap between neighbouring segments: SalBlock reaches Sal.c past its poly and stays Sal.d from the next.
pub const GAP: i64 = SAL_C + SAL_D;
/// Length of an access bar: 1 um of span for the router's pad centre, and the pad itself.
pub const BAR_L: i64 = 1000 + M2_PAD;
/// Spacing of the tap levels: a pad and the Mn.b space, so the via stacks of two taps keep apart.
pub const LEVEL_PITCH: i64 = M2_PAD + MN_B;

/// Adds the shapes of `from` moved by (dx, dy).
fn place(into: &mut Drawn, from: &Drawn, dx: i64, dy: i64) {
    for (layer, r) in &from.shapes {
        into.add(*layer, r.shift(dx, dy));
    }
}

/// rppd segments of one width and of the lengths `lengths_um` side by side, their tops in line, joined
/// at the bottom and the top in turn. `taps` are the junctions (from 1) reached besides T0 and VSS.
#[derive(Clone, Debug, PartialEq)]
pub struct Serpentine {
    pub segment_w_um: f64,
    pub lengths_um: Vec<f64>,
    pub taps: Vec<u32>,
}

impl Serpentine {
    /// The netlist's offset string with its trim taps.
    pub fn string(p: &OffsetStringParams) -> Serpentine {
        Serpentine { segment_w_um: p.segment_w_um, lengths_um: p.lengths(), taps: TAPS.to_vec() }
    }
}

/// Metal1 joining two heads of one junction; heads at different heights meet in the poly gap between them.
fn join(a: Rect, b: Rect) -> Vec<Rect> {
    if a.y0 == b.y0 {
        return vec![a.union(&b)];
    }
    let gap = (a.x1, b.x0);
    vec![Rect::new(a.x0, a.y0, gap.1, a.y1), Rect::new(gap.0, a.y0.min(b.y0), gap.1, a.y1.max(b.y1)), Rect::new(gap.0, b.y0, b.x1, b.y1)]
}

/// The offset string as a serpentine over a substrate tie. T0 is reached on the top edge, VSS on
/// the bottom edge, the foot on a bar just above the tie, and each tap at its own level below the
/// short segments: a Metal1 stub down from a bottom junction, a Metal2 stub from a top one.
pub fn draw(p: &Serpentine) -> Result<(Drawn, Vec<Access>), String> {
    let n = p.lengths_um.len() as i64;
    if n < 2 {
        return Err(format!("the offset string needs at least 2 segments, not {n}"));
    }
    let mut taps = p.taps.clone();
    taps.sort();
    taps.dedup();
    if let Some(bad) = taps.iter().find(|j| **j == 0 || **j as i64 >= n) {
        return Err(format!("tap {bad} is not a junction between two of the {n} segments"));
    }
    let segments: Vec<rppd::Rppd> = p.lengths_um.iter().map(|l| rppd::draw(p.segment_w_um, *l)).collect::<Result<_, _>>()?;
    let last = n - 1;
    let w = segments[0].body.width();
    let pitch = w + GAP;
    let top_y = segments.iter().map(|s| s.body.y1).max().unwrap();
    let lift = |i: i64| top_y - segments[i as usize].body.y1;
    let top = |i: i64| segments[i as usize].top.shift(i * pitch, lift(i));
    let bottom = |i: i64| segments[i as usize].bottom.shift(i * pitch, lift(i));

    // Segments, implants merged over each run of one length
    let mut d = Drawn::new("offset_string");
    for (i, s) in segments.iter().enumerate() {
        place(&mut d, &s.drawn, i as i64 * pitch, lift(i as i64));
    }
    // Neighbours' pSD, EXTBlock and SalBlock are closer than pSD.b, EXTB.b and Sal.b, so each run's
    // become one shape, and the shapes of two runs meet in the middle of the poly gap between them.
    let implants = [PSD, EXTBLOCK, SALBLOCK];
    let mut runs: Vec<(i64, i64)> = Vec::new();
    for i in 0..n {
        match runs.last_mut() {
            Some(run) if segments[run.1 as usize].body == segments[i as usize].body => run.1 = i,
            _ => runs.push((i, i)),
        }
    }
    let middle = |i: i64| i * pitch + w + GAP / 2;
    let per_segment: Vec<Vec<(Layer, Rect)>> = (0..n)
        .map(|i| segments[i as usize].drawn.shapes.iter().filter(|(l, _)| implants.contains(l)).map(|(l, r)| (*l, r.shift(i * pitch, lift(i)))).collect())
        .collect();
    d.shapes.retain(|(l, _)| !implants.contains(l));
    for (k, (first, end)) in runs.iter().enumerate() {
        for layer in implants {
            let mut r = (*first..=*end).flat_map(|i| per_segment[i as usize].iter()).filter(|(l, _)| *l == layer).map(|(_, r)| *r).reduce(|a, b| a.union(&b)).unwrap();
            if k > 0 {
                r.x0 = r.x0.min(middle(first - 1));
            }
            if k + 1 < runs.len() {
                r.x1 = r.x1.max(middle(*end));
            }
            d.add(layer, r);
        }
    }
    let row = d.bbox();

    // Straps: junction j joins segments j - 1 and j, at the bottom for odd j and the top for even j
    let bottom_joint = |j: i64| j % 2 == 1;
    for j in 1..n {
        let (a, b) = if bottom_joint(j) { (bottom(j - 1), bottom(j)) } else { (top(j - 1), top(j)) };
        for r in join(a, b) {
            d.add(METAL1, r);
        }
    }

    // The foot: a bar under the lowest heads, reaching left of the row like T0. With an even count
    // the last free head is on top, and a wire down the right side joins it to the bar.
    let end_up = n % 2 == 0;
    let wire_x0 = last * pitch + w + M1_E;
    let foot_x1 = if end_up { wire_x0 + HEAD_M1 } else { bottom(last).x1 };
    let heads_y0 = (0..n).map(|i| bottom(i).y0).min().unwrap();
    let foot_y0 = (heads_y0 - M1_E - M2_PAD).div_euclid(GRID) * GRID;
    let foot = Rect::new(w - BAR_L, foot_y0, foot_x1, foot_y0 + M2_PAD);
    d.add(METAL1, foot);
    if end_up {
        d.add(METAL1, Rect::new(top(last).x0, top(last).y0, wire_x0 + HEAD_M1, top(last).y1));
        d.add(METAL1, Rect::new(wire_x0, foot.y0, wire_x0 + HEAD_M1, top(last).y1));
    } else {
        d.add(METAL1, Rect::new(bottom(last).x0, foot.y0, bottom(last).x1, bottom(last).y1));
    }

    // Substrate tie along the row, at least EXTB.c below the lowest EXTBlock (pSD.b to the row's
    // pSD follows, as both enclose the poly alike) and a level below the foot's bar
    let tie_x1 = foot_x1.max(BAR_L);
    let (tie, rail) = tap(MosKind::N, 0, tie_x1, 0);
    let below_foot = foot.cy() - LEVEL_PITCH.max(M2_PAD + M1_E) - rail.cy();
    let dy = (row.y0 - EXTB_C - tie.bbox().y1).min(below_foot);
    place(&mut d, &tie, 0, dy);
    let rail = rail.shift(0, dy);
    let band = (rail.cy() - t::half(M2_PAD), rail.cy() - t::half(M2_PAD) + M2_PAD);

    // T0: the first segment's top head, reaching left of the row
    let head = top(0);
    let t0 = Rect::new(w - BAR_L, head.cy() - t::half(M2_PAD), head.x1, head.cy() - t::half(M2_PAD) + M2_PAD);
    d.add(METAL1, t0);

    // VSS: the rail widened for the router's pad
    let vss = Rect::new(rail.x0, band.0, rail.x1, band.1);
    d.add(METAL1, vss);

    // Taps: one level each, from just below the short segments beside the taps down towards the tie
    let first_level = taps.iter().map(|j| bottom(*j as i64 - 1).y0.max(bottom(*j as i64).y0)).min().map_or(0, |y| y - M1_E - M2_PAD / 2) / GRID * GRID;
    let mut ports: Vec<(String, Layer, Rect)> = vec![("T0".into(), METAL1, t0)];
    for (k, j) in taps.iter().enumerate() {
        let j = *j as i64;
        let level = first_level - k as i64 * LEVEL_PITCH;
        if level - M2_PAD / 2 < foot.y1 + M1_E {
            return Err(format!("no room for the level of tap {} above the foot: {} taps below the short segments", junction(j as u32, n as u32), taps.len()));
        }
        let x = middle(j - 1);
        let pad = Rect::centred(x, level, M2_PAD, M2_PAD);
        let layer = if bottom_joint(j) {
            d.add(METAL1, Rect::new(x - WIRE_W / 2, level - WIRE_W / 2, x + WIRE_W / 2, bottom(j).y1));
            METAL1
        } else {
            let via = top(j).cy();
            d.add(VIA1, Rect::centred(x, via, VIA_A, VIA_A));
            d.add(METAL2, Rect::new(x - WIRE_W / 2, level, x + WIRE_W / 2, via + WIRE_W / 2));
            d.add(METAL2, pad);
            METAL2
        };
        ports.push((junction(j as u32, n as u32), layer, pad));
    }
    // the foot is taken at the bar's left end beside T0, since the block keeps every pad but VSS's below the tracks
    ports.push((junction(n as u32, n as u32), METAL1, Rect::new(foot.x0, foot.y0, w, foot.y1)));
    ports.push(("VSS".into(), METAL1, vss));

    for (net, layer, bar) in &ports {
        d.pins.push(Pin { net: net.clone(), layer: *layer, rect: *bar });
    }
    let origin = d.outline();
    d.to_origin();
    let accesses = ports
        .iter()
        .map(|(net, layer, bar)| {
            let bar = bar.shift(-origin.x0, -origin.y0);
            Access { net: net.clone(), layer: *layer, y: bar.cy(), span: (bar.x0 + t::half(M2_PAD), bar.x1 - t::half(M2_PAD)) }
        })
        .collect();
    Ok((d, accesses))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::offset_string::FINE;
    use crate::blocks::ota::Mos;

    fn equal(w: f64, l: f64, segments: u32) -> Serpentine {
        Serpentine { segment_w_um: w, lengths_um: vec![l; segments as usize], taps: Vec::new() }
    }

    fn trimmed(coarse: u32) -> Serpentine {
        Serpentine::string(&OffsetStringParams { segment_w_um: 0.5, fine_l_um: 0.545, coarse_l_um: 7.89, coarse, diode: Mos { w_um: 1.0, l_um: 1.0, ng: 1 } })
    }

    fn on(d: &Drawn, layer: Layer) -> Vec<Rect> {
        d.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| *r).collect()
    }

    fn inside(inner: &Rect, outer: &Rect) -> bool {
        outer.x0 <= inner.x0 && inner.x1 <= outer.x1 && outer.y0 <= inner.y0 && inner.y1 <= outer.y1
    }

    /// Pieces of one layer grouped by touch: the group of each rectangle.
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
            let (d, _) = draw(&equal(w_um, l_um, 4)).unwrap();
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
    fn fine_and_coarse_bodies_are_the_netlist_size_with_their_tops_in_line() {
        let (d, _) = draw(&trimmed(49)).unwrap();
        let mut bodies = on(&d, POLYRES);
        bodies.sort_by_key(|r| r.x0);
        assert_eq!(bodies.len(), FINE as usize + 49);
        for (i, b) in bodies.iter().enumerate() {
            let l = if i < FINE as usize { 545 } else { 7890 };
            assert_eq!((b.width(), b.height(), b.y1), (500, l, bodies[0].y1), "segment {i}");
        }

        // one shape of each implant per run, the two meeting in the poly gap between the runs
        for layer in [PSD, EXTBLOCK, SALBLOCK] {
            let mut shapes = on(&d, layer);
            shapes.retain(|r| r.near(&bodies[0].union(&bodies[bodies.len() - 1]), 0));
            shapes.sort_by_key(|r| r.x0);
            assert_eq!(shapes.len(), 2, "{}", layer.name);
            assert_eq!(shapes[0].x1, shapes[1].x0, "{}", layer.name);
            assert_eq!(shapes[0].x1, (bodies[FINE as usize - 1].x1 + bodies[FINE as usize].x0) / 2);
        }
    }

    #[test]
    fn segments_sit_on_their_pitch() {
        // pitch for w = 0.5 um: 0.5 + Sal.c 0.2 + Sal.d 0.2 = 0.9 um
        for s in [equal(0.5, 7.89, 50), trimmed(49)] {
            let (d, _) = draw(&s).unwrap();
            let mut poly = on(&d, GATPOLY);
            poly.sort_by_key(|r| r.x0);
            assert_eq!(poly.len(), s.lengths_um.len());
            for pair in poly.windows(2) {
                assert_eq!(pair[1].x0 - pair[0].x0, 900);
                assert_eq!(pair[1].x0 - pair[0].x1, SAL_C + SAL_D);
            }

            // one tie below the lowest EXTBlock
            let extblock = on(&d, EXTBLOCK);
            let lowest = extblock.iter().map(|r| r.y0).min().unwrap();
            let tie_psd: Vec<Rect> = on(&d, PSD).into_iter().filter(|r| r.y1 < lowest).collect();
            assert_eq!(tie_psd.len(), 1);
        }
    }

    #[test]
    fn every_tap_of_the_trim_has_an_access() {
        for coarse in [20, 49, 90] {
            let (_, accesses) = draw(&trimmed(coarse)).unwrap();
            let nets: Vec<&str> = accesses.iter().map(|a| a.net.as_str()).collect();
            let taps: Vec<String> = TAPS.iter().map(|t| format!("F{t}")).collect();
            assert_eq!(nets[0], "T0");
            assert_eq!(nets[1..nets.len() - 2], taps);
            assert_eq!(nets[nets.len() - 2..], ["SFOOT", "VSS"]);
        }
    }

    #[test]
    fn accesses_lie_on_their_own_net_each_at_its_own_level() {
        let mut strings: Vec<Serpentine> = [2, 3, 4, 5, 50].map(|n| equal(0.5, 7.89, n)).to_vec();
        strings.extend([20, 49, 90].map(trimmed));
        for s in strings {
            let n = s.lengths_um.len();
            let (d, accesses) = draw(&s).unwrap();
            let metal = on(&d, METAL1);
            let group = groups(&metal);
            let mut nets: Vec<usize> = group.clone();
            nets.sort();
            nets.dedup();
            // T0, every junction, the foot and VSS
            assert_eq!(nets.len(), n + 2, "{n} segments");
            let metal2 = on(&d, METAL2);
            let group2 = groups(&metal2);

            // junction j's Metal1: segment j's head, at the bottom for odd j and the top for even j
            let mut poly = on(&d, GATPOLY);
            poly.sort_by_key(|r| r.x0);
            let contacts = on(&d, CONT);
            let head_group = |i: usize, up: bool| {
                let c = contacts.iter().find(|c| inside(c, &poly[i]) && (c.cy() > poly[i].cy()) == up).unwrap();
                group[metal.iter().position(|m| inside(c, m)).unwrap()]
            };
            let heads: Vec<usize> = (0..n).flat_map(|i| [head_group(i, true), head_group(i, false)]).collect();
            let group_of = |net: &str, owner: usize| match net {
                "T0" => head_group(0, true),
                "SFOOT" => head_group(n - 1, n % 2 == 0),
                // the tie, on no segment's head
                "VSS" => {
                    assert!(!heads.contains(&owner), "VSS on a segment's head");
                    owner
                }
                _ => {
                    let j: usize = net[1..].parse().unwrap();
                    head_group(j, j % 2 == 0)
                }
            };

            let outline = d.outline();
            let vias = on(&d, VIA1);
            for access in &accesses {
                let (lo, hi) = access.span;
                let pad = Rect::centred(lo, access.y, M2_PAD.min(WIRE_W), M2_PAD.min(WIRE_W));
                assert!(inside(&pad, &outline));
                let owner = match access.layer {
                    METAL1 => group[metal.iter().position(|m| inside(&pad, m)).unwrap_or_else(|| panic!("{} off Metal1", access.net))],
                    METAL2 => {
                        // the Metal2 stub from the pad to its Via1 on the junction's strap
                        let stub = group2[metal2.iter().position(|m| inside(&pad, m)).unwrap_or_else(|| panic!("{} off Metal2", access.net))];
                        let via = vias.iter().find(|v| metal2.iter().zip(&group2).any(|(m, g)| *g == stub && inside(v, m))).unwrap();
                        group[metal.iter().position(|m| inside(via, m)).unwrap()]
                    }
                    other => panic!("{} on {}", access.net, other.name),
                };
                assert_eq!(owner, group_of(&access.net, owner), "{} of {n} segments", access.net);
                if ["T0", "SFOOT", "VSS"].contains(&access.net.as_str()) {
                    assert!(hi - lo >= 1000, "{} spans {} nm", access.net, hi - lo);
                }
                for x in [lo, (lo + hi) / 2, hi] {
                    assert!(inside(&Rect::centred(x, access.y, M2_PAD, M2_PAD), &outline));
                }
            }

            // every drop leaves along its own level
            for (a, first) in accesses.iter().enumerate() {
                for second in &accesses[a + 1..] {
                    assert!((first.y - second.y).abs() >= LEVEL_PITCH, "{} and {}", first.net, second.net);
                }
            }
            assert_eq!(outline.x0, 0);
            assert_eq!(outline.y0, 0);
        }
    }

    #[test]
    fn refuses_what_the_rules_do_not_allow() {
        for segments in [0, 1] {
            assert!(draw(&equal(0.5, 7.89, segments)).unwrap_err().contains("at least 2 segments"));
        }
        assert!(draw(&equal(0.4, 7.89, 50)).unwrap_err().contains("Rppd.a"));
        assert!(draw(&equal(0.5, 0.3, 50)).unwrap_err().contains("Rppd.e"));
        for tap in [0, 61] {
            let s = Serpentine { taps: vec![tap], ..trimmed(49) };
            assert!(draw(&s).unwrap_err().contains("not a junction"));
        }
        // under equal segments the taps find no room above the tie
        let s = Serpentine { taps: vec![8, 9], ..equal(0.5, 7.89, 20) };
        assert!(draw(&s).unwrap_err().contains("no room"));
    }

    /// Writes the trimmed string to the GDS named by STRING_GDS, with STRING_COARSE coarse segments (default 49).
    #[test]
    #[ignore]
    fn writes_gds() {
        let path = std::env::var("STRING_GDS").expect("STRING_GDS names the GDS to write");
        let coarse = std::env::var("STRING_COARSE").map(|s| s.parse().unwrap()).unwrap_or(49);
        let (mut d, _) = draw(&trimmed(coarse)).unwrap();
        d.name = "string".into();
        d.write_gds(std::path::Path::new(&path)).unwrap();
    }
}
