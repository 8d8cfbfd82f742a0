use crate::blocks::ota::{Mos, OtaParams};
use crate::sizing::choice::Choice;
use crate::sizing::grid::{on_grid, CC_SIDE_MAX_UM, CC_SIDE_MIN_UM, FINGER_W_SIZING_MIN_UM};
use indicatif::{ProgressBar, ProgressStyle};

/// Steps of the plate's height (um) tried for each design; the width keeps the plate's area.
pub const PLATE_L_STEP_UM: f64 = 1.0;
/// Extra sink fingers tried beyond the fewest that keep each at most 10 um.
pub const SINK_EXTRA_FINGERS: u32 = 6;

/// One laid-out candidate.
#[derive(Clone, Debug, PartialEq)]
pub struct Candidate {
    pub params: OtaParams,
    pub choice: Choice,
    /// Outline of the drawn cell, um2.
    pub drawn_um2: f64,
    pub width_um: f64,
    pub height_um: f64,
}

/// What the search did: the first cut (least gate + plate area, square plate), the minimum, the
/// runner-up (the smallest candidate of another electrical design) and the counts.
#[derive(Clone, Debug, PartialEq)]
pub struct Search {
    pub first_cut: Candidate,
    pub best: Candidate,
    pub runner_up: Option<Candidate>,
    pub designs: usize,
    pub drawn: usize,
}

/// The floorplan variants of one design: sink finger counts and plate aspects of the same plate area.
pub fn variants(p: &OtaParams) -> Vec<OtaParams> {
    let mut out = Vec::new();
    let plate_um2 = p.cc_w_um * p.cc_l_um;
    let sink_w = p.sink.w_um;
    for extra in 0..=SINK_EXTRA_FINGERS {
        let ng = p.sink.ng + extra;
        let finger = on_grid(sink_w / ng as f64);
        if finger < FINGER_W_SIZING_MIN_UM && extra > 0 {
            break;
        }
        let sink = Mos { w_um: finger * ng as f64, l_um: p.sink.l_um, ng };
        let mut l = CC_SIDE_MIN_UM.max(2.0);
        while l <= CC_SIDE_MAX_UM {
            // the width rounds up to the grid, so the plate (and its capacitance) never shrinks
            let w = (plate_um2 / l / 0.005).ceil() * 0.005;
            if (CC_SIDE_MIN_UM..=CC_SIDE_MAX_UM).contains(&w) {
                out.push(OtaParams { sink, cc_w_um: w, cc_l_um: on_grid(l), ..p.clone() });
            }
            l += PLATE_L_STEP_UM;
        }
    }
    out
}

fn candidate(params: OtaParams, choice: Choice) -> Result<Candidate, String> {
    let drawn = crate::layout::ota::draw(&params).map_err(|e| {
        format!(
            "the layout generator cannot draw the OTA with {} sink fingers and a {} x {} um Miller plate: {e}",
            params.sink.ng,
            crate::circuit::um(params.cc_w_um),
            crate::circuit::um(params.cc_l_um)
        )
    })?;
    Ok(Candidate { drawn_um2: drawn.area_um2(), width_um: drawn.width_um(), height_um: drawn.height_um(), params, choice })
}

/// Minimises the drawn area over `designs` (each meets every constraint with a square plate, the
/// first cut by gate + plate area first). Ok(None) when there is no design; a floorplan that the
/// layout generator cannot draw fails with its reason.
pub fn minimise(designs: &[(f64, OtaParams, Choice)], progress: bool) -> Result<Option<Search>, String> {
    let mut order: Vec<&(f64, OtaParams, Choice)> = designs.iter().collect();
    order.sort_by(|a, b| a.0.total_cmp(&b.0));
    let Some(first) = order.first() else {
        return Ok(None);
    };
    let first_cut = candidate(first.1.clone(), first.2)?;
    let all: Vec<(OtaParams, Choice)> = order.iter().flat_map(|(_, p, c)| variants(p).into_iter().map(move |v| (v, *c))).collect();
    let bar = if progress { ProgressBar::new(all.len() as u64) } else { ProgressBar::hidden() };
    bar.set_style(ProgressStyle::with_template("ota area search {bar:40} {pos}/{len}").unwrap());
    // drawn in parallel threads (thread k takes floorplans k, k + threads, ...), then taken in order
    let threads = std::thread::available_parallelism().map_or(1, |n| n.get()).clamp(1, all.len().max(1));
    let drawings: Vec<Result<Candidate, String>> = std::thread::scope(|scope| {
        let (all, bar) = (&all, &bar);
        let handles: Vec<_> = (0..threads)
            .map(|k| scope.spawn(move || all.iter().skip(k).step_by(threads).map(|(p, c)| { bar.inc(1); candidate(p.clone(), *c) }).collect::<Vec<_>>()))
            .collect();
        let mut parts: Vec<std::vec::IntoIter<Result<Candidate, String>>> = handles.into_iter().map(|h| h.join().expect("a drawing thread panicked").into_iter()).collect();
        (0..all.len()).map(|i| parts[i % threads].next().expect("every floorplan drawn")).collect()
    });
    bar.finish_and_clear();
    // best per electrical design, in the order of `order`
    let mut best_of: Vec<Option<Candidate>> = vec![None; order.len()];
    let index = |c: &Choice| order.iter().position(|(_, _, d)| d == c).unwrap();
    for ((_, choice), drawing) in all.iter().zip(drawings) {
        let cand = drawing?;
        let slot = &mut best_of[index(choice)];
        if slot.as_ref().is_none_or(|b| cand.drawn_um2 < b.drawn_um2) {
            *slot = Some(cand);
        }
    }
    let mut ranked: Vec<Candidate> = best_of.into_iter().flatten().collect();
    // stable sort: of equal areas, the design with less gate + plate area ranks first
    ranked.sort_by(|a, b| a.drawn_um2.total_cmp(&b.drawn_um2));
    let mut ranked = ranked.into_iter();
    let Some(best) = ranked.next() else {
        return Ok(None);
    };
    Ok(Some(Search { first_cut, best, runner_up: ranked.next(), designs: designs.len(), drawn: all.len() }))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn params() -> OtaParams {
        let m = |w: f64, l: f64, ng: u32| Mos { w_um: w, l_um: l, ng };
        OtaParams {
            ibias_a: 5e-6,
            bias: m(3.0, 1.0, 1),
            tail: m(6.0, 1.0, 2),
            input: m(3.0, 0.5, 1),
            load: m(2.0, 0.5, 1),
            sink: m(40.0, 2.0, 4),
            driver: m(18.0, 1.0, 6),
            cc_w_um: 20.0,
            cc_l_um: 20.0,
        }
    }

    #[test]
    fn variants_keep_the_plate_and_the_sink_width() {
        let p = params();
        let v = variants(&p);
        assert!(!v.is_empty());
        for q in &v {
            assert!(q.cc_w_um * q.cc_l_um >= 400.0 - 1e-9, "{q:?}");
            assert!(q.cc_w_um * q.cc_l_um < 400.0 + 0.005 * 75.0, "{q:?}");
            assert!((q.sink.w_um - 40.0).abs() <= 0.005 * q.sink.ng as f64);
            assert!(q.sink.finger_w_um() >= FINGER_W_SIZING_MIN_UM);
        }
        // 4 to 10 fingers, each at least 4 um
        assert_eq!(v.iter().map(|q| q.sink.ng).max(), Some(10));
    }

    #[test]
    fn the_smaller_drawing_wins_in_either_order() {
        let c = Choice { l_input_um: 0.5, gm_id_input: 8.0, l_load_um: 0.5, gm_id_load: 6.0, l_sink_um: 2.0, gm_id_sink: 10.0, l_mirror_um: 1.0, gm_id_mirror: 6.0 };
        let c2 = Choice { gm_id_sink: 12.0, ..c };
        let small = params();
        let big = OtaParams { sink: Mos { w_um: 80.0, l_um: 2.0, ng: 8 }, ..params() };
        for designs in [vec![(1.0, small.clone(), c), (2.0, big.clone(), c2)], vec![(2.0, big.clone(), c2), (1.0, small.clone(), c)]] {
            let s = minimise(&designs, false).unwrap().unwrap();
            assert_eq!(s.best.choice, c);
            assert_eq!(s.runner_up.as_ref().unwrap().choice, c2);
            assert!(s.best.drawn_um2 < s.runner_up.unwrap().drawn_um2);
            // the first cut is the least gate + plate area, whatever the order given
            assert_eq!(s.first_cut.choice, c);
            assert!(s.best.drawn_um2 <= s.first_cut.drawn_um2);
        }
        assert!(minimise(&[], false).unwrap().is_none());
    }

    #[test]
    fn a_floorplan_that_cannot_be_drawn_fails_with_its_reason() {
        let c = Choice { l_input_um: 0.5, gm_id_input: 8.0, l_load_um: 0.5, gm_id_load: 6.0, l_sink_um: 2.0, gm_id_sink: 10.0, l_mirror_um: 1.0, gm_id_mirror: 6.0 };
        // fingers of 0.4 um in the bias diode, under the generator's 0.5 um
        let narrow = OtaParams { bias: Mos { w_um: 0.8, l_um: 1.0, ng: 2 }, ..params() };
        let error = minimise(&[(1.0, params(), c), (2.0, narrow, Choice { gm_id_sink: 12.0, ..c })], false).unwrap_err();
        assert!(error.contains("cannot draw the OTA with 4 sink fingers") && error.contains("MB: finger width 0.4 um"), "{error}");
        // a plate too low to span the X1 strap and the OUT via
        let low = OtaParams { cc_w_um: 200.0, cc_l_um: 2.0, ..params() };
        let error = candidate(low, c).unwrap_err();
        assert!(error.contains("200 x 2 um Miller plate") && error.contains("can't span the X1 strap"), "{error}");
    }
}
