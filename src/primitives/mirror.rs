use crate::devices::mos::{MosLayout, MosRow, Polarity, Side};
use crate::drawing::Drawing;
use crate::geometry::{snap_down, snap_up, Nm, Point, Rect};
use crate::primitives::guard_ring::{GuardRing, RingKind, RingLayout};
use crate::tech::*;

/// Two pfets sharing their source, with their gates joined by one poly bar below, inside an n+ ring in their nwell.
#[derive(Clone, Debug)]
pub struct Mirror {
    pub width: Nm,
    pub length: Nm,
}

pub struct MirrorLayout {
    pub drawing: Drawing,
    pub row: MosLayout,
    pub ring: RingLayout,
    pub well: Rect,
}

impl MirrorLayout {
    pub fn moved(&self, by: Point) -> MirrorLayout {
        MirrorLayout { drawing: self.drawing.moved(by), row: self.row.moved(by), ring: self.ring.moved(by), well: self.well.moved(by) }
    }
}

impl Mirror {
    pub fn row(&self) -> MosRow {
        MosRow { polarity: Polarity::P, width: self.width, length: self.length, heads: vec![Side::Bottom, Side::Bottom], joined_heads: true }
    }

    pub fn check(&self) -> Result<(), String> {
        self.row().check("mirror")
    }

    pub fn draw(&self, name: &str) -> Result<MirrorLayout, String> {
        let row = self.row().draw(name)?;
        let mut drawing = row.drawing.clone();
        let poly = drawing.flat(Layer::Poly).into_iter().reduce(|total, rect| total.union(&rect)).unwrap();
        let mut hole = row.diffusion.grow(DIFFTAP_SPACE.value).union(&poly.grow(POLY_TO_TAP.value));
        for (cuts, li) in &row.head_cuts {
            hole = hole.union(&cuts.grow(POLY_LICON_TO_DIFF.value)).union(&li.grow(LI_SPACE.value));
        }
        let hole = Rect::new(snap_down(hole.x0), snap_down(hole.y0), snap_up(hole.x1), snap_up(hole.y1));
        let ring = GuardRing { kind: RingKind::N, hole, gap: false }.draw(name);
        drawing.merge(&ring.drawing, Point::new(0, 0))?;
        let well = ring.outer.grow(NWELL_ENCLOSES_MV_NTAP.value);
        Ok(MirrorLayout { drawing, row, ring, well })
    }
}
