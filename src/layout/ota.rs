use super::primitives::{cmim, MosKind};
use super::route::route;
use super::rows::{channel, row, Placed};
use super::{Drawn, Pin, Rect};
use crate::blocks::ota::OtaParams;
use crate::tech::sg13g2::{self as t, *};
use std::collections::BTreeMap;
use std::error::Error;

/// Room kept between the plate's edge and the X1 strap or the OUT via: the TopMetal1 plate sits up
/// to MIM.d + a Vmim pitch inside the MIM.
const PLATE_SLACK: i64 = 1000;

pub fn draw(p: &OtaParams) -> Result<Drawn, Box<dyn Error>> {
    let n_devices = [
        Placed { name: "M3", kind: MosKind::N, size: p.load, drain: "N1", gate: "N1", source: "VSS" },
        Placed { name: "M4", kind: MosKind::N, size: p.load, drain: "X1", gate: "N1", source: "VSS" },
        Placed { name: "M6", kind: MosKind::N, size: p.sink, drain: "OUT", gate: "X1", source: "VSS" },
    ];
    let p_devices = [
        Placed { name: "MB", kind: MosKind::P, size: p.bias, drain: "IBIAS", gate: "IBIAS", source: "VDD" },
        Placed { name: "MT", kind: MosKind::P, size: p.tail, drain: "TAIL", gate: "IBIAS", source: "VDD" },
        Placed { name: "M1", kind: MosKind::P, size: p.input, drain: "N1", gate: "INM", source: "TAIL" },
        Placed { name: "M2", kind: MosKind::P, size: p.input, drain: "X1", gate: "INP", source: "TAIL" },
        Placed { name: "M7", kind: MosKind::P, size: p.driver, drain: "OUT", gate: "IBIAS", source: "VDD" },
    ];
    for dev in n_devices.iter().chain(p_devices.iter()) {
        let wf = dev.size.finger_w_um();
        if t::nm(wf) * dev.size.ng as i64 != t::nm(dev.size.w_um) || t::nm(wf) < 500 {
            return Err(format!("{}: finger width {wf} um is off the 5 nm grid or under 0.5 um", dev.name).into());
        }
    }
    let nrow = row(MosKind::N, "VSS", &n_devices, 0);
    let mut prow = row(MosKind::P, "VDD", &p_devices, 0);

    // Tracks in the channel, one per net, ordered so the cap's nets sit in the middle.
    let nets = ["IBIAS", "INM", "TAIL", "X1", "OUT", "N1", "INP"];
    let (tracks, _) = channel(&nrow, &mut prow, &nets.map(String::from));

    let mut d = Drawn::new("ota");
    d.extend(&nrow.drawn);
    d.extend(&prow.drawn);
    let rows_end = nrow.x_end.max(prow.x_end);

    // Miller cap: X1 on the top plate through a TopMetal1 strap and a Metal5 island, OUT on the bottom plate.
    let (cw, cl) = (t::nm(p.cc_w_um), t::nm(p.cc_l_um));
    let y_x1 = tracks["X1"];
    let y_out = tracks["OUT"];
    let island_x0 = rows_end + 1500;
    let island = Rect::new(island_x0, y_x1 - TM1_A / 2, island_x0 + TM1_A, y_x1 - TM1_A / 2 + TM1_A);
    let mim_x0 = island.x1 + 1000 + MIM_C;
    // The plate is centred on the rows where it can be, and always spans the X1 strap and the OUT via.
    let rows = d.bbox();
    let (need_lo, need_hi) = (y_out.min(y_x1 - TM1_A / 2) - PLATE_SLACK, y_out.max(y_x1 + TM1_A / 2) + PLATE_SLACK);
    if need_hi - need_lo > cl {
        return Err(format!("Miller plate {} um high can't span the X1 strap and the OUT via ({} um)", p.cc_l_um, (need_hi - need_lo) as f64 / 1000.0).into());
    }
    let mim_y0 = (rows.cy() - t::half(cl)).clamp(need_hi - cl, need_lo) / GRID * GRID;
    let (cap, bottom, top) = cmim(mim_x0, mim_y0, cw, cl);
    d.extend(&cap);
    d.add(METAL5, island);
    d.add(TOPMETAL1, island);
    d.add(TOPVIA1, Rect::centred(island.cx(), island.cy(), TV1_A, TV1_A));
    d.add(TOPMETAL1, Rect::new(island.x0, island.y0, top.x0 + TM1_A, island.y1));
    d.add(VIA4, Rect::centred(island.cx(), y_x1, VIA_A, VIA_A));
    let out_via_x = bottom.x0 + 600;
    d.add(VIA4, Rect::centred(out_via_x, y_out, VIA_A, VIA_A));
    let mut reach = BTreeMap::new();
    reach.insert("X1".to_string(), vec![island.cx()]);
    reach.insert("OUT".to_string(), vec![out_via_x]);

    let mut accesses = nrow.accesses.clone();
    accesses.extend(prow.accesses.iter().cloned());
    let (tracks, _) = route(&mut d, &accesses, &tracks, &reach)?;

    // Thick gate oxide over every transistor of both rows.
    let fets = d.shapes.iter().filter(|(l, _)| *l == ACTIV || *l == GATPOLY).map(|(_, r)| *r).reduce(|a, b| a.union(&b)).unwrap();
    d.add(THICKGATEOX, fets.grow(TGO_C + 200));
    for net in ["IBIAS", "INP", "INM", "OUT"] {
        d.pins.push(Pin { net: net.into(), layer: METAL4, rect: tracks[net] });
    }
    d.to_origin();
    Ok(d)
}
