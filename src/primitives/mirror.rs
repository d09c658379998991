use serde::Deserialize;

use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port, Use};
use crate::{name_number, Generator};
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

fn one() -> usize {
    1
}

/// A mirror table of a description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MirrorDescription {
    pub name: Option<String>,
    /// nfet or pfet
    pub device: String,
    pub w: f64,
    pub l: f64,
    /// Output devices for the one diode-connected input device.
    #[serde(default = "one")]
    pub ratio: usize,
}

/// A current mirror: one diode-connected input device and `ratio` equal output devices, gates joined.
#[derive(Clone, Debug)]
pub struct MirrorCell {
    pub name: Option<String>,
    pub polarity: Polarity,
    pub width: Nm,
    pub length: Nm,
    pub ratio: usize,
}

impl MirrorCell {
    pub fn from_description(description: &MirrorDescription) -> Result<MirrorCell, String> {
        let _ = description;
        Err("the mirror cell is not built yet".into())
    }
}

impl Generator for MirrorCell {
    fn name(&self) -> String {
        let device = match self.polarity {
            Polarity::N => "nfet",
            Polarity::P => "pfet",
        };
        self.name.clone().unwrap_or_else(|| format!("mirror_{device}_w{}_l{}_r{}", name_number(self.width), name_number(self.length), self.ratio))
    }

    fn ports(&self) -> Vec<Port> {
        let body = match self.polarity {
            Polarity::N => Use::Ground,
            Polarity::P => Use::Power,
        };
        vec![Port::signal("IN", Direction::Inout), Port::signal("OUT", Direction::Inout), Port::signal("S", Direction::Inout), Port::new("B", Direction::Inout, body)]
    }

    fn netlist(&self) -> Subcircuit {
        Subcircuit::new(&self.name(), &self.ports())
    }

    fn drawing(&self) -> Result<Drawing, String> {
        Err("the mirror cell is not drawn yet".into())
    }
}
