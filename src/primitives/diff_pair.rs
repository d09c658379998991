use serde::Deserialize;

use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port, Use};
use crate::{name_number, Generator};
use crate::devices::mos::{MosLayout, MosRow, Polarity, Side};
use crate::drawing::Drawing;
use crate::geometry::{Nm, Point, Rect};
use crate::primitives::guard_ring::{GuardRing, RingKind, RingLayout};
use crate::tech::*;

/// Two nfets sharing their source (the tail), inside a p+ substrate ring. The plus gate is contacted below, the minus gate above.
#[derive(Clone, Debug)]
pub struct DiffPair {
    pub width: Nm,
    pub length: Nm,
}

pub struct PairLayout {
    pub drawing: Drawing,
    pub row: MosLayout,
    pub ring: RingLayout,
}

impl PairLayout {
    pub fn moved(&self, by: Point) -> PairLayout {
        PairLayout { drawing: self.drawing.moved(by), row: self.row.moved(by), ring: self.ring.moved(by) }
    }
}

impl DiffPair {
    pub fn row(&self) -> MosRow {
        MosRow { polarity: Polarity::N, width: self.width, length: self.length, heads: vec![Side::Bottom, Side::Top], joined_heads: false }
    }

    pub fn check(&self) -> Result<(), String> {
        self.row().check("pair")
    }

    /// Draws the pair with its diffusion's lower left corner at the origin.
    pub fn draw(&self, name: &str) -> Result<PairLayout, String> {
        let row = self.row().draw(name)?;
        let mut drawing = row.drawing.clone();
        let poly = drawing.flat(Layer::Poly).into_iter().reduce(|total, rect| total.union(&rect)).unwrap();
        let mut hole = row.diffusion.grow(MV_NDIFF_TO_MV_PTAP.value).union(&poly.grow(POLY_TO_TAP.value));
        for (cuts, li) in &row.head_cuts {
            hole = hole.union(&cuts.grow(POLY_LICON_TO_PDIFF.value)).union(&li.grow(LI_SPACE.value));
        }

        // the ring's metal strap below must clear a via landing on the plus gate's head
        let landing = (VIA.value + 2 * MET1_ENCLOSES_VIA.value - row.heads[0].height()).max(0) / 2;
        let strap_top = DIFF_ENCLOSES_LICON_ONE_WAY.value - MET1_ENCLOSES_MCON.value;
        hole.y0 = hole.y0.min(row.heads[0].y0 - landing - MET1_SPACE.value + strap_top);
        hole = Rect::new(crate::geometry::snap_down(hole.x0), crate::geometry::snap_down(hole.y0), crate::geometry::snap_up(hole.x1), crate::geometry::snap_up(hole.y1));

        let ring = GuardRing { kind: RingKind::P, hole, gap: false }.draw(name);
        drawing.merge(&ring.drawing, crate::geometry::Point::new(0, 0))?;
        Ok(PairLayout { drawing, row, ring })
    }
}

fn one() -> usize {
    1
}

/// A pair table of a description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairDescription {
    pub name: Option<String>,
    /// nfet or pfet
    pub device: String,
    /// Width of each finger.
    pub w: f64,
    pub l: f64,
    #[serde(default = "one")]
    pub fingers: usize,
}

/// Two matched transistors with their sources joined, gates and drains apart, in one shared ring.
#[derive(Clone, Debug)]
pub struct PairCell {
    pub name: Option<String>,
    pub polarity: Polarity,
    pub width: Nm,
    pub length: Nm,
    pub fingers: usize,
}

impl PairCell {
    pub fn from_description(description: &PairDescription) -> Result<PairCell, String> {
        let _ = description;
        Err("the pair cell is not built yet".into())
    }
}

impl Generator for PairCell {
    fn name(&self) -> String {
        let device = match self.polarity {
            Polarity::N => "nfet",
            Polarity::P => "pfet",
        };
        self.name.clone().unwrap_or_else(|| format!("pair_{device}_w{}_l{}_f{}", name_number(self.width), name_number(self.length), self.fingers))
    }

    fn ports(&self) -> Vec<Port> {
        let body = match self.polarity {
            Polarity::N => Use::Ground,
            Polarity::P => Use::Power,
        };
        vec![
            Port::signal("D1", Direction::Inout),
            Port::signal("D2", Direction::Inout),
            Port::signal("G1", Direction::Input),
            Port::signal("G2", Direction::Input),
            Port::signal("S", Direction::Inout),
            Port::new("B", Direction::Inout, body),
        ]
    }

    fn netlist(&self) -> Subcircuit {
        Subcircuit::new(&self.name(), &self.ports())
    }

    fn drawing(&self) -> Result<Drawing, String> {
        Err("the pair cell is not drawn yet".into())
    }
}
