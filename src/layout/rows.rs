use super::primitives::{mos, tap, tie, MosKind, WIRE_W};
use super::route::Access;
use super::{Drawn, Pin, Rect};
use crate::blocks::ota::Mos;
use crate::tech::sg13g2::{self as t, *};
use std::collections::BTreeMap;

/// Space between neighbouring devices in a row (Activ, poly, pSD and Metal1 all clear).
pub const DEVICE_GAP: i64 = 700;
/// Pitch of Metal3 risers of different nets: a wire and the Mn.b space, rounded up.
pub const RISER_PITCH: i64 = 520;

pub struct Placed {
    pub name: &'static str,
    pub kind: MosKind,
    pub size: Mos,
    pub drain: &'static str,
    pub gate: &'static str,
    pub source: &'static str,
}

pub struct Row {
    pub drawn: Drawn,
    pub accesses: Vec<Access>,
    /// Highest point of the row's routing (towards the channel), in the row's own frame.
    pub top: i64,
    pub x_end: i64,
}

/// A row in its own frame: rail and tap at y = 0, devices above, gate straps facing +y.
/// `spare` riser places per device beyond one per terminal leave the router room where risers of
/// the facing row come through.
pub fn row(kind: MosKind, rail_net: &str, devices: &[Placed], spare: i64) -> Row {
    let mut d = Drawn::new("row");
    let mut accesses = Vec::new();
    let tap_h = CNT_A + 2 * CNT_C;
    let bus_h = super::primitives::BUS_H;
    // Rail over the tap; source bus one Metal1 space above it; Activ high enough that the
    // drain bus (Metal2) clears the Metal2 pads on the source bus.
    let rail_y = (tap_h / 2 - bus_h / 2, tap_h / 2 - bus_h / 2 + bus_h);
    let source_y = (rail_y.1 + M1_B, rail_y.1 + M1_B + bus_h);
    let pad_top = (source_y.0 + source_y.1) / 2 + super::primitives::M2_PAD / 2;
    let wf_min = devices.iter().map(|p| t::nm(p.size.finger_w_um())).min().unwrap();
    let wf_max = devices.iter().map(|p| t::nm(p.size.finger_w_um())).max().unwrap();
    let ya = t::snap_up((source_y.1 + M1_B - 20).max(pad_top + MN_B + bus_h / 2 - t::half(wf_min)).max(source_y.1 + M1_B + M1_C1));
    let mut x = 0;
    let mut top = 0;
    for p in devices {
        let wf = t::nm(p.size.finger_w_um());
        // One riser per terminal: a Metal2 pad wide at each end, a riser pitch between them.
        // A device wholly on the rail (a dummy) is tied to it in Metal1 and takes none.
        let tied = [p.drain, p.gate, p.source].iter().all(|n| *n == rail_net);
        let risers = if p.source == rail_net { 2 } else { 3 };
        let reach = if tied { 0 } else { super::primitives::M2_PAD + (risers - 1 + spare) * RISER_PITCH };
        let mut m = mos(wf, t::nm(p.size.l_um), p.size.ng as i64, ya, source_y, reach);
        if tied {
            tie(&mut m);
        }
        let mut dev = m.drawn.clone();
        for (_, r) in dev.shapes.iter_mut() {
            *r = r.shift(x, 0);
        }
        d.extend(&dev);
        let span = (x + super::primitives::M2_PAD / 2, x + m.width - super::primitives::M2_PAD / 2);
        if !tied {
            accesses.push(Access { net: p.gate.into(), layer: METAL1, y: m.gate.cy(), span });
            accesses.push(Access { net: p.drain.into(), layer: METAL2, y: m.drain.cy(), span });
        }
        if p.source == rail_net {
            d.add(METAL1, Rect::new(x, rail_y.0, x + m.width, source_y.1));
        } else {
            accesses.push(Access { net: p.source.into(), layer: METAL1, y: m.source.cy(), span });
        }
        top = top.max(m.gate.y1 + (super::primitives::M2_PAD - bus_h) / 2);
        x += m.width + DEVICE_GAP;
    }
    let x_end = x - DEVICE_GAP;
    let (tap_d, rail) = tap(kind, 0, x_end, 0);
    d.extend(&tap_d);
    if kind == MosKind::P {
        let bar_top = ya + wf_max + super::primitives::BAR_GAP + super::primitives::BAR_H;
        d.add(PSD, Rect::new(-PSD_C, ya - PSD_I1, x_end + PSD_C, (ya + wf_max + PSD_I1).max(bar_top + 100)));
        d.add(NWELL, Rect::new(-NW_C1, -NW_E1, x_end + NW_C1, ya + wf_max + NW_C1));
    }
    d.pins.push(Pin { net: rail_net.into(), layer: METAL1, rect: rail });
    Row { drawn: d, accesses, top, x_end }
}

/// Mirrors a row about y = 0 and lifts it by `dy`.
pub fn flip_row(r: &mut Row, dy: i64) {
    for (_, s) in r.drawn.shapes.iter_mut() {
        *s = s.flip_y(0).shift(0, dy);
    }
    for p in r.drawn.pins.iter_mut() {
        p.rect = p.rect.flip_y(0).shift(0, dy);
    }
    for a in r.accesses.iter_mut() {
        a.y = dy - a.y;
    }
}

/// Space kept around the routing channel's tracks.
const CHANNEL_MARGIN: i64 = 500;
/// Pitch of the Metal4 tracks: a wire and the Mn.b space, rounded up.
const TRACK_PITCH: i64 = 520;

/// One Metal4 track per net above the NMOS row, in the order given, and the PMOS row flipped
/// above them; the tracks' heights and the channel's top.
pub fn channel(nrow: &Row, prow: &mut Row, nets: &[String]) -> (BTreeMap<String, i64>, i64) {
    let first = nrow.top + CHANNEL_MARGIN + WIRE_W / 2;
    let tracks = nets.iter().enumerate().map(|(i, net)| (net.clone(), first + i as i64 * TRACK_PITCH)).collect();
    let channel_top = first + (nets.len() as i64 - 1) * TRACK_PITCH + WIRE_W / 2 + CHANNEL_MARGIN;
    let lift = channel_top + prow.top;
    flip_row(prow, lift);
    (tracks, channel_top)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_device_wholly_on_the_rail_takes_no_riser() {
        let size = Mos { w_um: 2.0, l_um: 4.0, ng: 1 };
        let devices = [
            Placed { name: "MD", kind: MosKind::N, size, drain: "VSS", gate: "VSS", source: "VSS" },
            Placed { name: "M1", kind: MosKind::N, size, drain: "OUT", gate: "IN", source: "VSS" },
        ];
        let r = row(MosKind::N, "VSS", &devices, 2);
        let nets: Vec<&str> = r.accesses.iter().map(|a| a.net.as_str()).collect();
        assert_eq!(nets, ["IN", "OUT"]);
        assert_eq!(r.drawn.shapes.iter().filter(|(l, _)| *l == VIA1).count(), 1);
    }
}
