use super::primitives::{cmim, MosKind, M2_PAD, STRIP_W, WIRE_W};
use super::route::{route, Access};
use super::rows::{flip_row, row, Placed, Row, RISER_PITCH};
use super::{Drawn, Pin, Rect};
use crate::blocks::comparator::ComparatorParams;
use crate::blocks::ota::Mos;
use crate::blocks::parts::Plate;
use crate::tech::sg13g2::{self as t, *};
use std::collections::BTreeMap;
use std::error::Error;

/// Space between two rows back to back.
const ROW_GAP: i64 = 700;
/// Space kept between a channel's outer tracks and the rows.
const CHANNEL_MARGIN: i64 = 500;
/// Pitch of the Metal4 tracks in a channel.
const TRACK_PITCH: i64 = 520;
/// Space between an island and the bottom plates beside it, as in rampgen: the island's
/// TopMetal1 then keeps TM1.b from the other net's top plate, which can lie 60 nm inside its MIM.
const ISLAND_GAP: i64 = 1000;
/// Space between the bottom plates of CC and CR, which only the X strap crosses.
const PLATE_GAP: i64 = 1000;
/// Width of the cell, the column pitch; rows and plates are centred in it.
const CELL_W: i64 = 10_000;
/// x of the VDD riser at the left edge, left of every row's risers.
const LINK_X: i64 = 300;
/// Left edge of SD's row: clear of the VDD riser at LINK_X.
const LEFT_EDGE: i64 = 810;

/// One level of the device stack, from the bottom: a row facing up, a row turned over (its gate
/// straps down), or a channel of Metal4 tracks, lowest first. Nets joined by '|' share a track's
/// height, the first on the left half of the cell and the second on the right.
enum Level {
    Up(Row),
    /// A row facing up at the left edge of the cell rather than centred.
    UpLeft(Row),
    Down(Row),
    Channel(Vec<&'static str>),
}

/// Moves a row and its accesses.
fn shift(r: &mut Row, dx: i64, dy: i64) {
    for (_, s) in r.drawn.shapes.iter_mut() {
        *s = s.shift(dx, dy);
    }
    for p in r.drawn.pins.iter_mut() {
        p.rect = p.rect.shift(dx, dy);
    }
    for a in r.accesses.iter_mut() {
        a.y += dy;
        a.span = (a.span.0 + dx, a.span.1 + dx);
    }
}

/// An access to a row's rail, `inset` in from both ends.
fn rail_access(net: &str, r: Rect, inset: i64) -> Access {
    Access { net: net.into(), layer: METAL1, y: r.cy(), span: (r.x0 + inset, r.x1 - inset) }
}

/// The rail of a placed row.
fn rail(r: &Row) -> Result<Rect, String> {
    r.drawn.pins.first().map(|p| p.rect).ok_or_else(|| "a row without its rail".into())
}

fn placed(name: &'static str, kind: MosKind, size: Mos, drain: &'static str, gate: &'static str, source: &'static str) -> Placed {
    Placed { name, kind, size, drain, gate, source }
}

/// Accesses of the row on `net` go to the track named `track` instead.
fn retrack(r: &mut Row, net: &str, track: &str) {
    for a in r.accesses.iter_mut().filter(|a| a.net == net) {
        a.net = track.into();
    }
}

/// A second access on the `nth` terminal of the row on `track` and `layer`, to the track `to`: the
/// device's own strap or bus then joins the two tracks of the net.
fn branch(r: &mut Row, track: &str, layer: Layer, nth: usize, to: &str) -> Result<(), String> {
    let mut a = r.accesses.iter().filter(|a| a.net == track && a.layer == layer).nth(nth).cloned().ok_or_else(|| format!("no access {nth} of {track} on {}", layer.name))?;
    a.net = to.into();
    r.accesses.push(a);
    Ok(())
}

/// Where along its span an access takes its riser.
#[derive(Clone, Copy)]
enum At {
    Left,
    Middle,
    Right,
}

/// Fixes the riser of the `nth` access of the row on `track` and `layer` at one end or the middle
/// of its span, where first fit would put it beside a riser that it should keep away from.
fn fix(r: &mut Row, track: &str, layer: Layer, nth: usize, at: At) -> Result<(), String> {
    let a = r.accesses.iter_mut().filter(|a| a.net == track && a.layer == layer).nth(nth).ok_or_else(|| format!("no access {nth} of {track} on {}", layer.name))?;
    let x = match at {
        At::Left => a.span.0,
        At::Middle => (a.span.0 + a.span.1) / 2 / GRID * GRID,
        At::Right => a.span.1,
    };
    a.span = (x, x);
    Ok(())
}

/// The comparator as one flat cell.
///
/// The devices stand in six short rows up the column, with a channel between neighbours, and the
/// plates lie over them. A row pair drawn along x and turned would be as wide as its two rows and
/// a channel with a track for each of the 12 routed nets, some 15 um, against the column's 10 um.
/// A net whose devices face two channels has a track in each (NET@k), and a terminal of the net
/// that stands between the two channels takes an access to both, so that its device joins them.
///
/// From the bottom, the rows hold M6, S6 and the AZ inverter, then M5 and the NOR's NMOS, the
/// NOR's PMOS, the first stage's NMOS, the input pair and the tail. The first stage's NMOS row is
/// turned over: the switches' gates (AZ) face the channel below it and their drains (X and Y) the
/// channel above. CH covers the rows up to that channel, CC the pair and the tail, and no wire
/// runs under CR, the VRAMP plate.
pub fn draw(p: &ComparatorParams) -> Result<Drawn, Box<dyn Error>> {
    use MosKind::{N, P};
    let second = [
        placed("M6", P, p.stage2_p, "N2", "G6", "VDD"),
        placed("S6", P, p.switch_stage2, "G6", "AZB", "N2"),
        placed("MIP", P, p.logic_p, "AZB", "AZ", "VDD"),
    ];
    let logic_n = [
        placed("M5", N, p.stage2_n, "N2", "D2", "VSS"),
        placed("MON1", N, p.logic_n, "OUT", "N2", "VSS"),
        placed("MON2", N, p.logic_n, "OUT", "AZ", "VSS"),
        placed("MIN", N, p.logic_n, "AZB", "AZ", "VSS"),
    ];
    let logic_p = [placed("MOP2", P, p.logic_p, "OUT", "N2", "P7"), placed("MOP1", P, p.logic_p, "P7", "AZ", "VDD")];
    let first_n = [
        placed("SX", N, p.switch_x, "X", "AZ", "D1"),
        placed("M3", N, p.load, "D1", "D1", "VSS"),
        placed("M4", N, p.load, "D2", "D1", "VSS"),
        placed("SY", N, p.switch_y, "Y", "AZ", "D2"),
    ];
    let leak = [placed("SD", N, p.leak_match, "D2", "VSS", "X")];
    let pair = [placed("M1", P, p.input, "D1", "X", "TAIL"), placed("M2", P, p.input, "D2", "Y", "TAIL")];
    let tail = [placed("MT", P, p.tail, "TAIL", "VBP", "VDD")];
    for dev in second.iter().chain(&logic_n).chain(&logic_p).chain(&first_n).chain(&leak).chain(&pair).chain(&tail) {
        let wf = dev.size.finger_w_um();
        if t::nm(wf) * dev.size.ng as i64 != t::nm(dev.size.w_um) || t::nm(wf) < 500 {
            return Err(format!("{}: finger width {wf} um is off the 5 nm grid or under 0.5 um", dev.name).into());
        }
    }

    // second tracks: N2 and AZ above the NOR's NMOS, AZ and D2 below the first stage
    let mut nor_n = row(N, "VSS", &logic_n, 1);
    retrack(&mut nor_n, "D2", "D2@Z");
    branch(&mut nor_n, "N2", METAL2, 0, "N2@1")?;
    branch(&mut nor_n, "AZ", METAL1, 0, "AZ@1")?;
    let mut nor_p = row(P, "VDD", &logic_p, 2);
    retrack(&mut nor_p, "N2", "N2@1");
    retrack(&mut nor_p, "AZ", "AZ@1");
    branch(&mut nor_p, "AZ@1", METAL1, 0, "AZ@Z")?;
    let mut first = row(N, "VSS", &first_n, 0);
    retrack(&mut first, "AZ", "AZ@Z");
    branch(&mut first, "D2", METAL2, 0, "D2@Z")?;

    // X and Y: the switches and the pair mirror each other, each X and Y riser at the outer end of
    // its device, the switches' gate risers at the inner end
    fix(&mut first, "X", METAL2, 0, At::Left)?;
    fix(&mut first, "D1", METAL1, 0, At::Middle)?;
    fix(&mut first, "AZ@Z", METAL1, 0, At::Right)?;
    fix(&mut first, "AZ@Z", METAL1, 1, At::Left)?;
    fix(&mut first, "D2", METAL1, 0, At::Middle)?;
    fix(&mut first, "Y", METAL2, 0, At::Right)?;
    // SD, from X to D2 with its gate on VSS, in a row of its own above the first stage's channel, on
    // the left where X's half of the X|Y track lies: every terminal and its tap reach down into that
    // channel, and the pair's risers pass over it
    let mut leak = row(N, "VSS", &leak, 1);
    retrack(&mut leak, "VSS", "VSS@A");
    let mut pair = row(P, "VDD", &pair, 1);
    fix(&mut pair, "X", METAL1, 0, At::Left)?;
    fix(&mut pair, "TAIL", METAL1, 0, At::Right)?;
    fix(&mut pair, "TAIL", METAL1, 1, At::Left)?;
    fix(&mut pair, "Y", METAL1, 0, At::Right)?;

    // G6, the hold node of M6's gate, keeps away from N2 and AZB: M6's gate and S6's drain take
    // their risers at the ends that face each other, S6's source and gate further on
    let mut second = row(P, "VDD", &second, 1);
    fix(&mut second, "N2", METAL2, 0, At::Left)?;
    fix(&mut second, "G6", METAL1, 0, At::Right)?;
    fix(&mut second, "AZB", METAL1, 0, At::Right)?;
    fix(&mut second, "G6", METAL2, 0, At::Left)?;
    fix(&mut second, "N2", METAL1, 0, At::Middle)?;

    // DEVICE STACK
    let levels = vec![
        Level::Up(second),
        Level::Channel(vec!["G6", "VDD", "N2", "AZB", "AZ"]),
        Level::Down(nor_n),
        Level::Channel(vec!["VSS", "OUT", "N2@1", "AZ@1", "P7"]),
        Level::Down(nor_p),
        // a VSS track between AZ and D2: AZ's edge on D2 goes through SY into Y as AZ ends, and
        // 1.2 fF from AZ to D2, against 0.2 fF to D1, put the offset at -11 mV where the
        // schematic gave +1.4 mV
        Level::Channel(vec!["AZ@Z", "VSS@Z", "D2@Z"]),
        Level::Down(first),
        Level::Channel(vec!["D1", "VSS@A", "D2", "X|Y", "VDD@A"]),
        Level::UpLeft(leak),
        Level::Down(pair),
        Level::Up(row(P, "VDD", &tail, 0)),
        Level::Channel(vec!["TAIL", "VBP"]),
    ];
    let mut d = Drawn::new("comparator");
    let mut rows: Vec<Row> = Vec::new();
    let mut tracks: BTreeMap<String, i64> = BTreeMap::new();
    let mut y = 0;
    let mut after_row = false;
    for level in levels {
        let left = matches!(level, Level::UpLeft(_));
        match level {
            Level::Up(mut r) | Level::UpLeft(mut r) => {
                let b = r.drawn.bbox();
                let gap = if after_row { ROW_GAP } else { 0 };
                let dx = if left { LEFT_EDGE - b.x0 } else { (CELL_W / 2 - b.cx()) / GRID * GRID };
                shift(&mut r, dx, y + gap - b.y0);
                y = r.drawn.bbox().y1;
                rows.push(r);
                after_row = true;
            }
            Level::Down(mut r) => {
                let b = r.drawn.bbox();
                let gap = if after_row { ROW_GAP } else { 0 };
                flip_row(&mut r, y + gap + b.y1);
                shift(&mut r, (CELL_W / 2 - b.cx()) / GRID * GRID, 0);
                y = r.drawn.bbox().y1;
                rows.push(r);
                after_row = true;
            }
            Level::Channel(nets) => {
                let first = y + CHANNEL_MARGIN + WIRE_W / 2;
                for (i, slot) in nets.iter().enumerate() {
                    for net in slot.split('|') {
                        tracks.insert(net.to_string(), first + i as i64 * TRACK_PITCH);
                    }
                }
                y = first + (nets.len() as i64 - 1) * TRACK_PITCH + WIRE_W / 2 + CHANNEL_MARGIN;
                after_row = false;
            }
        }
    }
    let [second, nor_n, nor_p, first, leak, pair, tail] = &rows[..] else {
        return Err("the stack has seven rows".into());
    };
    for r in &rows {
        d.shapes.extend(r.drawn.shapes.iter().cloned());
    }

    // the pair and the tail back to back: one well, rails joined by narrow straps, since a
    // strap wider than M1.e's 0.3 um would have to keep 0.22 um from the source buses
    let (rail_pair, rail_tail) = (rail(pair)?, rail(tail)?);
    let (x0, x1) = (rail_pair.x0.max(rail_tail.x0), rail_pair.x1.min(rail_tail.x1));
    for x in [x0, (x0 + x1) / 2 / GRID * GRID, x1 - STRIP_W] {
        d.add(METAL1, Rect::new(x, rail_pair.y1, x + STRIP_W, rail_tail.y0));
    }
    let well = |r: &Row| r.drawn.shapes.iter().find(|(l, _)| *l == NWELL).map(|(_, s)| *s).ok_or("a PMOS row without its well");
    let (well_pair, well_tail) = (well(pair)?, well(tail)?);
    d.add(NWELL, Rect::new(well_pair.x0.max(well_tail.x0), well_pair.y1, well_pair.x1.min(well_tail.x1), well_tail.y0));

    // PLATES
    let ch_top = tracks["Y"] + WIRE_W / 2 + CHANNEL_MARGIN;
    let (ch, ch_bottom, ch_top_plate) = plate(&p.c_hold, ch_top, true);
    let islands_y = ch_bottom.y1 + ISLAND_GAP + TM1_A / 2;
    let (cc, cc_bottom, cc_top_plate) = plate(&p.c_col, islands_y + TM1_A / 2 + ISLAND_GAP, false);
    let (cr, cr_bottom, cr_top_plate) = plate(&p.c_ramp, cc_bottom.y1 + PLATE_GAP, false);
    let g6_y = ch_bottom.y0 - ISLAND_GAP - TM1_A / 2;
    let (c6, c6_bottom, c6_top_plate) = plate(&p.c_stage2, g6_y - TM1_A / 2 - ISLAND_GAP, true);
    for c in [&ch, &cc, &cr, &c6] {
        d.extend(c);
    }
    // CR's top plate joins CC's across the gap
    let strap_x = cc_top_plate.x0;
    d.add(TOPMETAL1, Rect::new(strap_x, cc_top_plate.y1 - TM1_A, strap_x + TM1_A, cr_top_plate.y0 + TM1_A));
    // the X and Y islands stand over the switches' X and Y risers, which climb on to them
    let riser_x = |r: &Row, net: &str| r.accesses.iter().find(|a| a.net == net && a.layer == METAL2).map(|a| a.span.0).ok_or(format!("no {net} on the switches"));
    let (x_x, y_x) = (riser_x(first, "X")?, riser_x(first, "Y")?);
    let x_island = Rect::centred(x_x, islands_y, TM1_A, TM1_A);
    let y_island = Rect::centred(y_x, islands_y, TM1_A, TM1_A);
    // the G6 island stands under M6's gate riser, which its own riser joins
    let g6_x = second.accesses.iter().find(|a| a.net == "G6" && a.layer == METAL1).map(|a| a.span.0).ok_or("M6 without its gate")?;
    let g6_island = Rect::centred(g6_x.clamp(c6_bottom.x0 + TM1_A / 2, c6_bottom.x1 - TM1_A / 2), g6_y, TM1_A, TM1_A);
    for (island, strap_to) in [(x_island, cc_top_plate), (y_island, ch_top_plate), (g6_island, c6_top_plate)] {
        d.add(METAL5, island);
        d.add(TOPMETAL1, island);
        d.add(TOPVIA1, Rect::centred(island.cx(), island.cy(), TV1_A, TV1_A));
        // the strap reaches TM1.a into the plate both ways, even from an island beside it
        let (x0, x1) = (island.x0.min(strap_to.x1 - TM1_A), island.x1.max(strap_to.x0 + TM1_A));
        let strap = if strap_to.y0 > island.y1 {
            Rect::new(x0, island.y0, x1, strap_to.y0 + TM1_A)
        } else {
            Rect::new(x0, strap_to.y1 - TM1_A, x1, island.y1)
        };
        d.add(TOPMETAL1, strap);
    }

    // ROUTING
    // VDD climbs from the lowest row to the first stage's channel at the left edge, where no row
    // has a riser, on Metal1 runs of the lowest row's and the NOR PMOS row's rails.
    let mut accesses: Vec<Access> = Vec::new();
    for r in [second, nor_p] {
        let rail = rail(r)?;
        let run = Rect::new(LINK_X - M2_PAD / 2, rail.y0, rail.x0, rail.y1);
        d.add(METAL1, run);
        accesses.push(Access { net: "VDD@A".into(), layer: METAL1, y: run.cy(), span: (LINK_X, LINK_X) });
    }
    for r in [second, nor_n, nor_p, first, leak, pair, tail] {
        accesses.extend(r.accesses.iter().cloned());
    }
    accesses.push(rail_access("VSS@A", rail(leak)?, 300));
    // SD's X riser (its source, the drain bus being D2's) shares SX's: two risers of one net closer than a via and its space would leave
    // their vias on the track merged
    let sx_x = first.accesses.iter().find(|a| a.net == "X" && a.layer == METAL2).map(|a| a.span.0).ok_or("SX without its drain")?;
    let sd_x = leak.accesses.iter().find(|a| a.net == "X" && a.layer == METAL1).ok_or("SD without its source")?;
    let slot = accesses.iter_mut().find(|a| a.net == "X" && a.layer == METAL1 && a.y == sd_x.y).ok_or("SD's source access lost")?;
    if !(slot.span.0..=slot.span.1).contains(&sx_x) {
        return Err(format!("SD's source at x {}..{} nm can't reach SX's X riser at {sx_x} nm", slot.span.0, slot.span.1).into());
    }
    slot.span = (sx_x, sx_x);
    // SD's gate and D2 risers come down beside the pair's X riser, which passes over SD's row to the
    // X track: one riser pitch left of it and two; D1's track lies below theirs, so the first
    // stage's D1 risers end under them
    let pair_x = pair.accesses.iter().find(|a| a.net == "X" && a.layer == METAL1).map(|a| a.span.0).ok_or("M1 without its gate")?;
    for (net, layer, steps) in [("VSS@A", METAL1, 1), ("D2", METAL2, 2)] {
        let from = leak.accesses.iter().find(|a| a.net == net && a.layer == layer).ok_or(format!("SD without its {net}"))?;
        let x = pair_x - steps * RISER_PITCH;
        let slot = accesses.iter_mut().find(|a| a.net == net && a.layer == layer && a.y == from.y).ok_or(format!("SD's {net} access lost"))?;
        if !(slot.span.0..=slot.span.1).contains(&x) {
            return Err(format!("SD's {net} at x {}..{} nm can't take its riser at {x} nm", slot.span.0, slot.span.1).into());
        }
        slot.span = (x, x);
    }
    // the tap's rail shares the gate's riser
    let rail_slot = accesses.iter_mut().find(|a| a.net == "VSS@A" && a.y == rail(leak).map(|r| r.cy()).unwrap_or(i64::MIN)).ok_or("SD's rail access lost")?;
    let gate_x = pair_x - RISER_PITCH;
    if !(rail_slot.span.0..=rail_slot.span.1).contains(&gate_x) {
        return Err(format!("SD's rail at x {}..{} nm can't take the gate's riser at {gate_x} nm", rail_slot.span.0, rail_slot.span.1).into());
    }
    rail_slot.span = (gate_x, gate_x);
    accesses.push(rail_access("VDD", rail(second)?, 500));
    accesses.push(rail_access("VSS", rail(nor_n)?, 500));
    accesses.push(rail_access("VSS@A", rail(first)?, 500));
    // the tail's rail runs on past the pair in Metal1, where its riser meets no riser of the pair
    let rail_end = Rect::new(rail_pair.x1, rail_pair.y0, CELL_W - 500, rail_pair.y1);
    d.add(METAL1, rail_end);
    accesses.push(Access { net: "VDD@A".into(), layer: METAL1, y: rail_end.cy(), span: (rail_end.x0 + 700, rail_end.x1 - 300) });
    accesses.push(Access { net: "X".into(), layer: METAL5, y: islands_y, span: (x_x, x_x) });
    accesses.push(Access { net: "Y".into(), layer: METAL5, y: islands_y, span: (y_x, y_x) });
    accesses.push(Access { net: "G6".into(), layer: METAL5, y: g6_y, span: (g6_x, g6_x) });
    accesses.push(Access { net: "VDD".into(), layer: METAL5, y: c6_bottom.cy() / GRID * GRID, span: (c6_bottom.x0 + 1000, c6_bottom.x1 - 1000) });
    // CH's bottom plate joins the two VSS tracks from above
    let mut reach: BTreeMap<String, Vec<i64>> = BTreeMap::new();
    let via_x = ch_bottom.x0 + 1000;
    for net in ["VSS", "VSS@Z", "VSS@A"] {
        let ty = tracks[net];
        if ty - VIA_A / 2 - MN_C1 < ch_bottom.y0 {
            return Err(format!("the {net} track at {ty} nm lies below CH's plate").into());
        }
        d.add(VIA4, Rect::centred(via_x, ty, VIA_A, VIA_A));
        reach.insert(net.into(), vec![via_x]);
    }
    let (drawn_tracks, _) = route(&mut d, &accesses, &tracks, &reach)?;
    if drawn_tracks["X"].near(&drawn_tracks["Y"], MN_B) {
        return Err("the X and Y tracks meet".into());
    }

    // thick gate oxide over every device
    let fets = d.shapes.iter().filter(|(l, _)| *l == ACTIV || *l == GATPOLY).map(|(_, r)| *r).reduce(|a, b| a.union(&b)).ok_or("no devices")?;
    d.add(THICKGATEOX, fets.grow(TGO_C + 200));

    // PINS
    for r in [nor_n, first] {
        d.pins.push(Pin { net: "VSS".into(), layer: METAL1, rect: rail(r)? });
    }
    for r in [second, nor_p, pair, tail] {
        d.pins.push(Pin { net: "VDD".into(), layer: METAL1, rect: rail(r)? });
    }
    for net in ["VBP", "AZ", "OUT"] {
        d.pins.push(Pin { net: net.into(), layer: METAL4, rect: drawn_tracks[net] });
    }
    d.pins.push(Pin { net: "COL".into(), layer: METAL5, rect: cc_bottom });
    d.pins.push(Pin { net: "VRAMP".into(), layer: METAL5, rect: cr_bottom });
    d.to_origin();
    Ok(d)
}

/// A cap_cmim of `plate`, centred across the cell, whose bottom plate ends at `edge` (its top
/// edge if `below`, else its bottom edge). Returns the drawing, the bottom plate and the top plate.
fn plate(plate: &Plate, edge: i64, below: bool) -> (Drawn, Rect, Rect) {
    let (w, h) = (t::nm(plate.w_um), t::nm(plate.l_um));
    let mim_y0 = if below { edge - MIM_C - h } else { edge + MIM_C };
    cmim((CELL_W - w) / 2 / GRID * GRID, mim_y0, w, h)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::comparator::PORTS;
    use crate::spec::comparator::ComparatorSpec;
    use std::path::Path;

    fn committed() -> ComparatorParams {
        let spec = ComparatorSpec::load(Path::new("specs/comparator.toml")).unwrap();
        let tables = crate::sizing::comparator::tables_for(&spec).unwrap();
        crate::sizing::comparator::size(&spec, &tables).unwrap().params
    }

    #[test]
    fn the_cell_fits_the_column() {
        let d = draw(&committed()).unwrap();
        assert!(d.width_um() <= 10.0, "{} um wide", d.width_um());
        assert!(d.area_um2() <= 1200.0, "{} um2", d.area_um2());
    }

    #[test]
    fn a_sizing_a_little_off_still_draws() {
        let p = committed();
        let plates = |k: f64| ComparatorParams {
            c_col: Plate { l_um: p.c_col.l_um * k, ..p.c_col },
            c_ramp: Plate { l_um: p.c_ramp.l_um * k, ..p.c_ramp },
            c_hold: Plate { l_um: p.c_hold.l_um * k, ..p.c_hold },
            c_stage2: Plate { l_um: p.c_stage2.l_um * k, ..p.c_stage2 },
            ..p.clone()
        };
        let wider = ComparatorParams {
            input: Mos { w_um: 4.5, ..p.input },
            tail: Mos { w_um: 3.5, ..p.tail },
            switch_x: Mos { w_um: 0.6, ..p.switch_x },
            load: Mos { w_um: 0.6, ..p.load },
            stage2_n: Mos { w_um: 0.8, ..p.stage2_n },
            ..p.clone()
        };
        for (name, q) in [("plates -10 %", plates(0.9)), ("plates +10 %", plates(1.1)), ("wider devices", wider)] {
            let d = draw(&q).unwrap_or_else(|e| panic!("{name}: {e}"));
            assert!(d.width_um() <= 10.0 && d.area_um2() <= 1200.0, "{name}: {} x {} um", d.width_um(), d.height_um());
        }
    }

    #[test]
    fn every_port_has_a_pin_on_metal() {
        let d = draw(&committed()).unwrap();
        for port in PORTS {
            assert!(d.pins.iter().any(|pin| pin.net == port && METALS.contains(&pin.layer)), "{port}");
        }
    }
}
