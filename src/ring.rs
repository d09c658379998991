use crate::drawing::Drawing;
use crate::geometry::{centred_run, snap_down, snap_up, Nm, Rect};
use crate::tech::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// p+ substrate ring
    P,
    /// n+ ring in an nwell
    N,
}

/// A closed tap ring around `hole`, contacted along its whole length in local interconnect.
#[derive(Clone, Debug)]
pub struct GuardRing {
    pub kind: RingKind,
    pub hole: Rect,
    /// A gap of the least drawable tap space cut in the top side; only test structures draw one.
    pub gap: bool,
}

#[derive(Clone, Debug)]
pub struct RingLayout {
    pub drawing: Drawing,
    pub outer: Rect,
    /// The four sides in local interconnect: bottom, top, left, right.
    pub sides: [Rect; 4],
}

impl GuardRing {
    pub fn width() -> Nm {
        LICON.value + 2 * DIFF_ENCLOSES_LICON_ONE_WAY.value
    }

    /// The least ring, one contact wide, which the library cells draw.
    pub fn narrow_width() -> Nm {
        LICON.value
    }

    pub fn draw(&self, name: &str) -> RingLayout {
        self.draw_of_width(name, Self::width())
    }

    pub fn draw_narrow(&self, name: &str) -> RingLayout {
        self.draw_of_width(name, Self::narrow_width())
    }

    fn draw_of_width(&self, name: &str, width: Nm) -> RingLayout {
        let mut drawing = Drawing::new(name);
        let outer = self.hole.grow(width);
        let across = (width - LICON.value) / 2;
        let sides = outer.ring_sides(&self.hole);
        let implant = match self.kind {
            RingKind::P => Layer::Psdm,
            RingKind::N => Layer::Nsdm,
        };
        let mut taps: Vec<Rect> = sides.to_vec();
        if self.gap {
            let top = taps[1];
            let middle = top.centre().x;
            let half = DIFFTAP_SPACE.value / 2;
            taps[1] = Rect::new(top.x0, top.y0, middle - half, top.y1);
            taps.push(Rect::new(middle + half, top.y0, top.x1, top.y1));
        }
        for tap in &taps {
            drawing.add(Layer::Tap, *tap);
            drawing.add(Layer::Li, *tap);
            // a narrow ring's side contacts keep the spacing from the contacts in its corners
            let inset = TAP_ENCLOSES_LICON_ONE_WAY.value.max(LICON_SPACE.value - across);
            let along_x = tap.width() >= tap.height();
            let (from, to) = if along_x { (tap.x0 + inset, tap.x1 - inset) } else { (tap.y0 + inset, tap.y1 - inset) };
            for at in centred_run(from, to, LICON.value, LICON_SPACE.value) {
                let cut = if along_x {
                    Rect::sized(at, tap.y0 + across, LICON.value, LICON.value)
                } else {
                    Rect::sized(tap.x0 + across, at, LICON.value, LICON.value)
                };
                drawing.add(Layer::Licon, cut);
            }
        }
        drawing.add_all(implant, outer.grow(IMPLANT_ENCLOSES_DIFF.value).ring_sides(&self.hole.grow(-IMPLANT_ENCLOSES_DIFF.value)));
        if self.kind == RingKind::N {
            drawing.add(Layer::Nwell, outer.grow(NWELL_ENCLOSES_MV_NTAP.value));
        }
        RingLayout { drawing, outer, sides }
    }
}

/// The hole of a ring around `shapes`, each grown by the distance that the ring's tap keeps from it,
/// snapped outward onto the grid.
pub fn hole_around(shapes: impl IntoIterator<Item = (Rect, Nm)>) -> Option<Rect> {
    let hole = shapes.into_iter().map(|(rect, distance)| rect.grow(distance)).reduce(|total, rect| total.union(&rect))?;
    Some(Rect::new(snap_down(hole.x0), snap_down(hole.y0), snap_up(hole.x1), snap_up(hole.y1)))
}
