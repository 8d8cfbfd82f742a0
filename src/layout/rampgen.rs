use super::offset_string::{self, Serpentine};
use super::primitives::{cmim, MosKind, M2_PAD, WIRE_W};
use super::route::{route, Access};
use super::rows::{channel, row, Placed};
use super::{Drawn, Pin, Rect};
use crate::blocks::ota::{self, Mos, OtaParams};
use crate::blocks::offset_string::OffsetStringParams;
use crate::blocks::rampgen::{self, RampgenParams};
use crate::circuit::{Cell, Device, Instance};
use crate::tech::sg13g2::{self as t, *};
use std::collections::BTreeMap;
use std::error::Error;

/// Space between the rows and the cap bands (risers cross it).
const BAND_GAP: i64 = 3000;
/// Space between neighbouring caps' bottom plates.
const CAP_GAP: i64 = 2000;
/// Space between a plate's island and its bottom plate (Metal5).
const ISLAND_GAP: i64 = 1000;
/// Integrating caps left to right: a common centroid of the two halves of CP and CM.
const INTEGRATING: [&str; 4] = ["CP1", "CM1", "CM2", "CP2"];
/// The other caps left to right above the PMOS row; the offset string follows them.
const UPPER: [&str; 5] = ["CINA", "CFA", "CFB", "CINB", "OTA.CC"];
/// Riser places per device beyond one per terminal: risers of both rows share the channel.
const SPARE_RISERS: i64 = 2;
/// Ports with their pin on the net's Metal4 track.
const TRACK_PORTS: [&str; 10] = ["IBIAS", "DIR", "SEL", "RST", "VOP", "VOM", "VRAMP", "TRIM0", "TRIM1", "TRIM2"];

/// A kit device of the flattened cell, its nets in the model's terminal order.
struct Flat {
    name: String,
    device: Device,
    nets: Vec<String>,
}

/// rampgen's devices with the OTA's inlined: the OTA's ports take rampgen's nets, its inner nets
/// are named OTA.<net>.
fn flatten(top: &Cell, ota_cell: &Cell) -> Result<Vec<Flat>, String> {
    let mut out = Vec::new();
    for instance in &top.instances {
        match instance {
            Instance::Device { name, device, nets } => out.push(Flat { name: name.clone(), device: device.clone(), nets: nets.clone() }),
            Instance::Cell { name, cell, nets } if cell == &ota_cell.name => {
                let map: BTreeMap<&str, &str> = ota_cell.ports.iter().map(String::as_str).zip(nets.iter().map(String::as_str)).collect();
                for inner in &ota_cell.instances {
                    let Instance::Device { name: inner_name, device, nets: inner_nets } = inner else {
                        return Err(format!("{name}: a cell inside the OTA"));
                    };
                    let nets = inner_nets.iter().map(|n| map.get(n.as_str()).map_or(format!("{name}.{n}"), |m| m.to_string())).collect();
                    out.push(Flat { name: format!("{name}.{inner_name}"), device: device.clone(), nets });
                }
            }
            Instance::Cell { name, cell, .. } => return Err(format!("{name}: cell {cell} has no layout here")),
        }
    }
    Ok(out)
}

fn leak(text: &str) -> &'static str {
    Box::leak(text.to_string().into_boxed_str())
}

/// A vertical Metal5 wire of `net` at x from y0 to y1, which lands on the net's Metal4 track.
struct Drop {
    net: String,
    x: i64,
    y: i64,
}

/// A cap_cmim placed in a band, with its island (the top plate's landing on Metal5) between its
/// bottom plate and the rows, and the two Metal5 wires that take both plates to the channel.
struct PlacedCap {
    drawn: Drawn,
    drops: [Drop; 2],
    /// The bottom plate and the island.
    extent: Rect,
}

/// A cap whose bottom plate's edge on the channel side lies at `edge_y`, from x0. Below the rows the
/// island sits at the plate's left end and the bottom plate's wire at its right end; above them
/// the other way round, so that the two bands' wires keep apart.
fn place_cap(w_um: f64, l_um: f64, x0: i64, edge_y: i64, island_below: bool, top_net: &str, bottom_net: &str) -> PlacedCap {
    let (w, h) = (t::nm(w_um), t::nm(l_um));
    let mim_y0 = if island_below { edge_y + MIM_C } else { edge_y - MIM_C - h };
    let (mut drawn, bottom, top) = cmim(x0 + MIM_C, mim_y0, w, h);
    let island_y = if island_below { bottom.y0 - ISLAND_GAP - TM1_A / 2 } else { bottom.y1 + ISLAND_GAP + TM1_A / 2 };
    let (island_x, wire_x) = if island_below { (top.x1 - TM1_A / 2, bottom.x0 + 3500) } else { (top.x0 + TM1_A / 2, bottom.x1 - 1500) };
    let island = Rect::centred(island_x, island_y, TM1_A, TM1_A);
    drawn.add(METAL5, island);
    drawn.add(TOPMETAL1, island);
    drawn.add(TOPVIA1, Rect::centred(island.cx(), island.cy(), TV1_A, TV1_A));
    let strap = if island_below { Rect::new(island.x0, island.y0, island.x1, top.y0 + TM1_A) } else { Rect::new(island.x0, top.y1 - TM1_A, island.x1, island.y1) };
    drawn.add(TOPMETAL1, strap);
    let plate_y = if island_below { bottom.y0 + MIM_C / 2 } else { bottom.y1 - MIM_C / 2 };
    PlacedCap {
        drawn,
        drops: [Drop { net: top_net.into(), x: island.cx(), y: island.cy() }, Drop { net: bottom_net.into(), x: wire_x, y: plate_y }],
        extent: bottom.union(&island),
    }
}

/// A quarter turn counter-clockwise about the origin.
fn turn(r: &Rect) -> Rect {
    Rect::new(-r.y1, r.x0, -r.y0, r.x1)
}

/// A via stack at (x, y) up to Metal5, for a block whose terminal is on Metal1 or Metal2.
fn stack_to_m5(d: &mut Drawn, from: Layer, x: i64, y: i64) {
    if from == METAL1 {
        d.add(VIA1, Rect::centred(x, y, VIA_A, VIA_A));
        d.add(METAL2, Rect::centred(x, y, M2_PAD, M2_PAD));
    }
    d.add(VIA2, Rect::centred(x, y, VIA_A, VIA_A));
    d.add(METAL3, Rect::centred(x, y, M2_PAD, M2_PAD));
    d.add(VIA3, Rect::centred(x, y, VIA_A, VIA_A));
    d.add(METAL4, Rect::centred(x, y, M2_PAD, M2_PAD));
    d.add(VIA4, Rect::centred(x, y, VIA_A, VIA_A));
}

/// One part of the block's floor plan and the box it takes.
pub struct Part {
    pub name: &'static str,
    pub rect: Rect,
}

/// The laid-out block and its parts, for the area breakdown.
pub struct Block {
    pub drawn: Drawn,
    pub parts: Vec<Part>,
}

impl Block {
    /// Each part's box in um2 and its share of the bounding box, then what lies between them
    /// (band gaps, the Metal5 drops, margins).
    pub fn breakdown(&self) -> String {
        let total = self.drawn.area_um2();
        let mut out = String::new();
        let mut parts_sum = 0.0;
        for part in &self.parts {
            let a = part.rect.width() as f64 * part.rect.height() as f64 / 1e6;
            parts_sum += a;
            out.push_str(&format!("rampgen:   {:<40} {:>8.1} um2 ({:>4.1} %)\n", part.name, a, 100.0 * a / total));
        }
        let rest = total - parts_sum;
        out.push_str(&format!("rampgen:   {:<40} {:>8.1} um2 ({:>4.1} %)\n", "between the parts", rest, 100.0 * rest / total));
        out
    }
}

/// rampgen drawn from the same cells as its netlist.
pub fn draw(ota_params: &OtaParams, p: &RampgenParams) -> Result<Block, Box<dyn Error>> {
    draw_cell(ota_params, &rampgen::circuit(p), &p.string)
}

/// The block's cell `top` with the OTA inlined and the offset string `string` beside the rows.
fn draw_cell(ota_params: &OtaParams, top: &Cell, string: &OffsetStringParams) -> Result<Block, Box<dyn Error>> {
    let flat = flatten(top, &ota::circuit(ota_params))?;
    let mut n_devices = Vec::new();
    let mut p_devices = Vec::new();
    let mut caps: BTreeMap<String, (f64, f64, String, String)> = BTreeMap::new();
    for f in &flat {
        match &f.device {
            Device::HvNmos { w_um, l_um, ng } | Device::HvPmos { w_um, l_um, ng } => {
                let size = Mos { w_um: *w_um, l_um: *l_um, ng: *ng };
                let nmos = matches!(f.device, Device::HvNmos { .. });
                let (kind, rail) = if nmos { (MosKind::N, "VSS") } else { (MosKind::P, "VDD") };
                if f.nets[3] != rail {
                    return Err(format!("{}: bulk on {}, the row's rail is {rail}", f.name, f.nets[3]).into());
                }
                let wf = size.finger_w_um();
                if t::nm(wf) * size.ng as i64 != t::nm(size.w_um) || t::nm(wf) < 500 {
                    return Err(format!("{}: finger width {wf} um is off the 5 nm grid or under 0.5 um", f.name).into());
                }
                let placed = Placed { name: leak(&f.name), kind, size, drain: leak(&f.nets[0]), gate: leak(&f.nets[1]), source: leak(&f.nets[2]) };
                if nmos { n_devices.push(placed) } else { p_devices.push(placed) }
            }
            Device::CapCmim { w_um, l_um } => {
                caps.insert(f.name.clone(), (*w_um, *l_um, f.nets[0].clone(), f.nets[1].clone()));
            }
            Device::Rppd { .. } => {}
        }
    }
    let nrow = row(MosKind::N, "VSS", &n_devices, SPARE_RISERS);
    let mut prow = row(MosKind::P, "VDD", &p_devices, SPARE_RISERS);
    let take = |caps: &mut BTreeMap<String, (f64, f64, String, String)>, name: &str| caps.remove(name).ok_or_else(|| format!("no cap {name} in rampgen"));
    let lower: Vec<_> = INTEGRATING.iter().map(|n| take(&mut caps, n)).collect::<Result<_, _>>()?;
    let upper: Vec<_> = UPPER.iter().map(|n| take(&mut caps, n)).collect::<Result<_, _>>()?;
    if let Some(name) = caps.keys().next() {
        return Err(format!("cap {name} has no place in the layout").into());
    }

    // channel: one Metal4 track per net of a row access or of an off-row block
    let mut nets: Vec<String> = nrow.accesses.iter().chain(&prow.accesses).map(|a| a.net.clone()).collect();
    for (_, _, top, bottom) in lower.iter().chain(&upper) {
        nets.push(top.clone());
        nets.push(bottom.clone());
    }
    let (string, string_accesses) = offset_string::draw(&Serpentine::string(string))?;
    nets.extend(string_accesses.iter().map(|a| a.net.clone()));
    nets.sort();
    nets.dedup();
    // Nets that the NMOS row alone reaches take the lowest tracks and those of the PMOS row alone
    // the highest, so that risers of the two rows meet only on nets that both reach. In name order a
    // PMOS riser down to a low track had to pass every NMOS riser beneath it up to a higher one,
    // and the row's spare riser places ran out.
    let reaches = |row: &super::rows::Row, rail: &str, net: &str| net == rail || row.accesses.iter().any(|a| a.net == net);
    // IBIAS, the gate of every NMOS mirror, takes a track among the NMOS row's static nets although
    // the start-up diode in the PMOS row reaches it. Among the shared nets it would lie beside DIRB
    // and INM, some 14 fF from each, and their steps at every DIR edge and reset would move every
    // mirror enough to break reset_memory.
    nets.sort_by_key(|net| match (reaches(&nrow, "VSS", net), reaches(&prow, "VDD", net)) {
        _ if net == "IBIAS" => 0,
        (true, false) => 0,
        (false, true) => 2,
        _ => 1,
    });
    let (tracks, channel_top) = channel(&nrow, &mut prow, &nets);
    let rows_bottom = nrow.drawn.bbox().y0;
    let rows_top = prow.drawn.bbox().y1;

    // bands: the integrating caps below the rows, the other caps and the string above
    let mut d = Drawn::new("rampgen");
    let mut drops: Vec<Drop> = Vec::new();
    let mut bands: Vec<Rect> = Vec::new();
    let mut x = 0;
    for (w, l, top, bottom) in &lower {
        let c = place_cap(*w, *l, x, rows_bottom - BAND_GAP - ISLAND_GAP - TM1_A, false, top, bottom);
        d.extend(&c.drawn);
        x = c.extent.x1 + CAP_GAP;
        bands.push(c.extent);
        drops.extend(c.drops);
    }
    let mut x = 0;
    for (w, l, top, bottom) in &upper {
        let c = place_cap(*w, *l, x, rows_top + BAND_GAP + ISLAND_GAP + TM1_A, true, top, bottom);
        d.extend(&c.drawn);
        x = c.extent.x1 + CAP_GAP;
        bands.push(c.extent);
        drops.extend(c.drops);
    }
    let union = |rects: &[Rect]| rects.iter().copied().reduce(|a, b| a.union(&b)).unwrap_or(Rect::new(0, 0, 0, 0));
    let mut parts = vec![
        Part { name: "integrating caps CP1 CM1 CM2 CP2", rect: union(&bands[..lower.len()]) },
        Part { name: "CIN, CF and the OTA's CC", rect: union(&bands[lower.len()..]) },
    ];
    // the string stands upright beside the rows, right of the upper band, from the rows' bottom
    let string_x = x.max(nrow.x_end).max(prow.x_end) + BAND_GAP;
    let turned: Vec<(Layer, Rect)> = string.shapes.iter().map(|(l, r)| (*l, turn(r))).collect();
    let turned_box = turned.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b)).ok_or("an empty offset string")?;
    // centred on the channel, but never below the rows (the lower band lies there)
    let channel_mid = (nrow.top + channel_top) / 2;
    // The string's tracks run on over it to their drops, so its pads stay below the lowest of them.
    // VSS is taken on the outermost edge, where no track reaches.
    let lowest = string_accesses.iter().filter_map(|a| tracks.get(&a.net)).min().ok_or("an offset string without accesses")?;
    let pads_top = string_accesses.iter().filter(|a| a.net != "VSS").map(|a| a.span.1).max().unwrap_or(0);
    let below_tracks = lowest - WIRE_W / 2 - MN_B - M2_PAD / 2 - (pads_top - turned_box.y0);
    let string_y0 = (channel_mid - turned_box.height() / 2).min(below_tracks).max(rows_bottom);
    let (dx, dy) = (string_x - turned_box.x0, string_y0 - turned_box.y0);
    for (l, r) in &turned {
        d.add(*l, r.shift(dx, dy));
    }
    parts.push(Part { name: "offset string", rect: turned_box.shift(dx, dy) });
    // each access is taken at the point of its bar nearest its track
    let mut string_pads: Vec<(String, Rect)> = Vec::new();
    for a in string_accesses {
        let ty = *tracks.get(&a.net).ok_or_else(|| format!("net {} has no track", a.net))?;
        let along = (ty - dy).clamp(a.span.0, a.span.1);
        let (ax, ay) = (-a.y + dx, along / GRID * GRID + dy);
        stack_to_m5(&mut d, a.layer, ax, ay);
        string_pads.push((a.net.clone(), Rect::centred(ax, ay, M2_PAD, M2_PAD)));
        drops.push(Drop { net: a.net, x: ax, y: ay });
    }

    // the Metal5 drops to their tracks; different nets' drops must keep Mn.b apart
    let mut reach: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    let mut wires: Vec<(String, Rect)> = Vec::new();
    for drop in &drops {
        let ty = *tracks.get(&drop.net).ok_or_else(|| format!("net {} has no track", drop.net))?;
        // a drop that lands beside its track still needs Mn.d of Metal5
        let (y0, y1) = (drop.y.min(ty), drop.y.max(ty));
        let short = ((MN_D_NM2 + WIRE_W - 1) / WIRE_W - (y1 - y0 + WIRE_W)).max(0);
        let stretch = t::snap_up((short + 1) / 2);
        let wire = Rect::new(drop.x - WIRE_W / 2, y0 - WIRE_W / 2 - stretch, drop.x + WIRE_W / 2, y1 + WIRE_W / 2 + stretch);
        // of one net too: two vias side by side would break V4.b
        if let Some((other, _)) = wires.iter().find(|(n, r)| r.near(&wire, MN_B) && (n != &drop.net || (r.cx() != drop.x))) {
            return Err(format!("Metal5 wires of {} and {other} meet at x = {} nm", drop.net, drop.x).into());
        }
        d.add(METAL5, wire);
        d.add(VIA4, Rect::centred(drop.x, ty, VIA_A, VIA_A));
        reach.entry(drop.net.clone()).or_default().push(drop.x);
        wires.push((drop.net.clone(), wire));
    }

    // the rails join the VSS and VDD tracks where a block off the rows uses them
    let mut accesses: Vec<Access> = nrow.accesses.iter().chain(&prow.accesses).cloned().collect();
    for (net, r) in [("VSS", &nrow), ("VDD", &prow)] {
        if drops.iter().any(|drop| drop.net == net) {
            let pin = r.drawn.pins.iter().find(|p| p.net == net).ok_or("a row without its rail pin")?;
            accesses.push(Access { net: net.into(), layer: METAL1, y: pin.rect.cy(), span: (pin.rect.x0 + 500, pin.rect.x1 - 500) });
        }
    }
    parts.insert(0, Part { name: "MOS rows (the OTA's among them), channel", rect: nrow.drawn.bbox().union(&prow.drawn.bbox()) });
    d.extend(&nrow.drawn);
    d.extend(&prow.drawn);
    let (tracks, _) = route(&mut d, &accesses, &tracks, &reach)?;

    // no track over another net's pad on the string
    for (net, pad) in &string_pads {
        if let Some((other, _)) = tracks.iter().find(|(n, r)| *n != net && r.near(pad, MN_B)) {
            return Err(format!("the Metal4 track of {other} passes the string's pad of {net} at y = {} nm", pad.cy()).into());
        }
    }

    // thick gate oxide over both rows
    let fets = nrow.drawn.shapes.iter().chain(&prow.drawn.shapes).filter(|(l, _)| *l == ACTIV || *l == GATPOLY).map(|(_, r)| *r).reduce(|a, b| a.union(&b)).ok_or("no devices")?;
    d.add(THICKGATEOX, fets.grow(TGO_C + 200));
    for net in TRACK_PORTS {
        let track = tracks.get(net).ok_or_else(|| format!("port {net} has no track"))?;
        d.pins.push(Pin { net: net.into(), layer: METAL4, rect: *track });
    }
    d.to_origin();
    Ok(Block { drawn: d, parts })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spec::Spec;
    use std::path::Path;

    fn committed() -> (OtaParams, RampgenParams) {
        let spec = Spec::load(Path::new("specs/rampgen.toml")).unwrap();
        let ota_params = crate::sizing::ota::size(&spec).unwrap().params;
        let tables = crate::sizing::ota::tables_for(&spec).unwrap();
        (ota_params, crate::sizing::rampgen::size(&spec, &tables).unwrap().params)
    }

    #[test]
    fn flatten_maps_the_ota_ports_and_names_its_inner_nets() {
        let (ota_params, p) = committed();
        let ota_cell = ota::circuit(&ota_params);
        let flat = flatten(&rampgen::circuit(&p), &ota_cell).unwrap();
        let inner: Vec<&Flat> = flat.iter().filter(|f| f.name.starts_with("OTA.")).collect();
        assert_eq!(inner.len(), ota_cell.instances.len());
        // the OTA's ports VDD VSS IBIAS INP INM OUT take rampgen's nets VDD VSS OTAB INP INM VRAMP
        for f in &inner {
            for n in &f.nets {
                assert!(!["OTA.VDD", "OTA.VSS", "OTA.IBIAS", "OTA.INP", "OTA.INM", "OTA.OUT"].contains(&n.as_str()), "{}: {n}", f.name);
            }
        }
        assert!(inner.iter().any(|f| f.nets.iter().any(|n| n == "OTAB")));
        assert!(inner.iter().any(|f| f.nets.iter().any(|n| n == "VRAMP")));
        assert!(inner.iter().any(|f| f.nets.iter().any(|n| n.starts_with("OTA."))));
    }

    #[test]
    fn the_block_has_its_ports_on_metal4_and_the_rails_on_metal1() {
        let (ota_params, p) = committed();
        let d = draw(&ota_params, &p).unwrap().drawn;
        for net in TRACK_PORTS {
            assert!(d.pins.iter().any(|pin| pin.net == net && pin.layer == METAL4), "{net}");
        }
        for net in ["VDD", "VSS"] {
            assert!(d.pins.iter().any(|pin| pin.net == net && pin.layer == METAL1), "{net}");
        }
        // the four integrating plates and the five upper caps: nine cap_cmim
        assert_eq!(d.shapes.iter().filter(|(l, _)| *l == MIM).count(), 9);
    }

    fn with_coarse(coarse: u32, scale: f64) -> Result<Block, Box<dyn Error>> {
        let (ota_params, p) = committed();
        let string = OffsetStringParams { coarse, coarse_l_um: p.string.coarse_l_um * scale, ..p.string };
        draw_cell(&ota_params, &rampgen::circuit(&p), &string)
    }

    #[test]
    fn strings_of_5_to_100_coarse_segments_keep_the_taps_clear_of_the_tracks() {
        for (coarse, scale) in [(5, 1.0), (25, 2.0), (49, 1.0), (100, 0.5)] {
            with_coarse(coarse, scale).unwrap_or_else(|e| panic!("{coarse} coarse segments: {e}"));
        }
    }

    #[test]
    fn a_string_whose_taps_reach_the_channel_fails_with_the_track_and_the_tap() {
        // at a pitch of 1.6 um F8's pad lies 12.8 um up the string, above F10's track
        let (ota_params, p) = committed();
        let string = OffsetStringParams { segment_w_um: 1.2, ..p.string };
        let err = draw_cell(&ota_params, &rampgen::circuit(&p), &string).err().expect("a track over a tap");
        assert!(err.to_string().contains("the Metal4 track of F"), "{err}");
    }

    #[test]
    fn a_cap_without_a_place_fails_with_its_name() {
        let (ota_params, p) = committed();
        let mut top = rampgen::circuit(&p);
        top.device("CX", Device::CapCmim { w_um: 10.0, l_um: 10.0 }, &["VOP", "VSS"]);
        let err = draw_cell(&ota_params, &top, &p.string).err().expect("a cap with no place");
        assert!(err.to_string().contains("cap CX has no place"), "{err}");
    }
}
