use crate::drawing::Drawing;
use crate::geometry::{centred_run, Nm, Point, Rect};
use crate::tech::*;

/// Cuts of `size` spaced by `space`, centred in `region` in both directions.
pub fn cuts_in(region: Rect, size: Nm, space: Nm) -> Vec<Rect> {
    let columns = centred_run(region.x0, region.x1, size, space);
    let rows = centred_run(region.y0, region.y1, size, space);
    rows.iter().flat_map(|y| columns.iter().map(move |x| Rect::sized(*x, *y, size, size))).collect()
}

/// Mcon cuts in a local-interconnect rectangle and the metal 1 that encloses them. Returns the metal.
pub fn strap(drawing: &mut Drawing, li: Rect) -> Option<Rect> {
    let cuts = cuts_in(li, MCON.value, MCON_SPACE.value);
    if cuts.is_empty() {
        return None;
    }
    let span = cuts.iter().skip(1).fold(cuts[0], |total, cut| total.union(cut));
    let metal = if li.width() >= li.height() {
        span.grow_xy(MET1_ENCLOSES_MCON_ONE_WAY.value, MET1_ENCLOSES_MCON.value)
    } else {
        span.grow_xy(MET1_ENCLOSES_MCON.value, MET1_ENCLOSES_MCON_ONE_WAY.value)
    };
    drawing.add_all(Layer::Mcon, cuts);
    drawing.add(Layer::Met1, metal);
    Some(metal)
}

/// A via 1 centred on `at` with its landing pads: (metal 1 pad, metal 2 pad). The metal 1 pad is long
/// along x and the metal 2 pad along y.
pub fn via(drawing: &mut Drawing, at: Point) -> (Rect, Rect) {
    via_turned(drawing, at, false)
}

/// The same via a quarter turn round, for a metal 1 column: its metal 1 pad is long along y.
pub fn upright_via(drawing: &mut Drawing, at: Point) -> (Rect, Rect) {
    via_turned(drawing, at, true)
}

fn via_turned(drawing: &mut Drawing, at: Point, upright: bool) -> (Rect, Rect) {
    let cut = Rect::centred(at.x, at.y, VIA.value, VIA.value);
    let (long, short) = (MET1_ENCLOSES_VIA_ONE_WAY.value, MET1_ENCLOSES_VIA.value);
    let lower = if upright { cut.grow_xy(short, long) } else { cut.grow_xy(long, short) };
    let (long, short) = (MET2_ENCLOSES_VIA_ONE_WAY.value, MET2_ENCLOSES_VIA.value);
    let upper = if upright { cut.grow_xy(long, short) } else { cut.grow_xy(short, long) };
    drawing.add(Layer::Via, cut);
    drawing.add(Layer::Met1, lower);
    drawing.add(Layer::Met2, upper);
    (lower, upper)
}

/// A via 2 centred on `at` with its landing pads: (metal 2 pad, metal 3 pad).
pub fn via2(drawing: &mut Drawing, at: Point) -> (Rect, Rect) {
    let cut = Rect::centred(at.x, at.y, VIA2.value, VIA2.value);
    // Magic refuses a pad with via2.5 on one pair of sides and via2.4 on the other, so the pad
    // takes via2.5 all round
    let lower = cut.grow(MET2_ENCLOSES_VIA2_ONE_WAY.value);
    let upper = cut.grow(MET3_ENCLOSES_VIA2.value);
    drawing.add(Layer::Via2, cut);
    drawing.add(Layer::Met2, lower);
    drawing.add(Layer::Met3, upper);
    (lower, upper)
}
