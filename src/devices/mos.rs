use serde::Deserialize;

use crate::drawing::Drawing;
use crate::geometry::{centred_run, Nm, Point, Rect};
use crate::geometry::microns;
use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port, Use};
use crate::tech::*;
use crate::{name_number, Generator};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn model(self) -> &'static str {
        match self {
            Polarity::N => NFET,
            Polarity::P => PFET,
        }
    }

    pub fn implant(self) -> Layer {
        match self {
            Polarity::N => Layer::Nsdm,
            Polarity::P => Layer::Psdm,
        }
    }

    fn licon_to_diff(self) -> Rule {
        match self {
            Polarity::N => POLY_LICON_TO_DIFF,
            Polarity::P => POLY_LICON_TO_PDIFF,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
}

/// Gates of one polarity and size in one diffusion, with a source or drain column between each pair.
#[derive(Clone, Debug)]
pub struct MosRow {
    pub polarity: Polarity,
    pub width: Nm,
    pub length: Nm,
    /// The side of each gate's poly contact.
    pub heads: Vec<Side>,
    /// Gates whose heads are joined by one poly bar (they share a net).
    pub joined_heads: bool,
}

/// The drawn row and the places its wiring starts from.
#[derive(Clone, Debug)]
pub struct MosLayout {
    pub drawing: Drawing,
    pub diffusion: Rect,
    pub gates: Vec<Rect>,
    /// Metal 1 over each source or drain column, left to right.
    pub columns: Vec<Rect>,
    /// Metal 1 over each gate's poly contact row (one shared row when joined).
    pub heads: Vec<Rect>,
    /// Everything of the row but the well: diffusion, poly and implant.
    pub extent: Rect,
    /// The poly contacts and the local interconnect over them, one pair a head.
    pub head_cuts: Vec<(Rect, Rect)>,
}

impl MosLayout {
    pub fn moved(&self, by: Point) -> MosLayout {
        let each = |rects: &[Rect]| rects.iter().map(|rect| rect.moved(by)).collect::<Vec<Rect>>();
        MosLayout {
            drawing: self.drawing.moved(by),
            diffusion: self.diffusion.moved(by),
            gates: each(&self.gates),
            columns: each(&self.columns),
            heads: each(&self.heads),
            extent: self.extent.moved(by),
            head_cuts: self.head_cuts.iter().map(|(cuts, li)| (cuts.moved(by), li.moved(by))).collect(),
        }
    }
}

impl MosRow {
    pub fn check(&self, name: &str) -> Result<(), String> {
        let (least_length, most_length, least_width, most_width) = MV_MOS_BINS;
        let model = self.polarity.model();
        if self.length < MV_GATE_LENGTH.value {
            return Err(format!("{name}: L {} um is below {} ({} um)", microns(self.length), MV_GATE_LENGTH.name, microns(MV_GATE_LENGTH.value)));
        }
        if self.width < TRANSISTOR_WIDTH.value {
            return Err(format!("{name}: W {} um is below {} ({} um)", microns(self.width), TRANSISTOR_WIDTH.name, microns(TRANSISTOR_WIDTH.value)));
        }
        if self.length > most_length || self.length < least_length {
            return Err(format!("{name}: L {} um is outside the {model} model bins ({} to {} um)", microns(self.length), microns(least_length), microns(most_length)));
        }
        if self.width > most_width || self.width < least_width {
            return Err(format!("{name}: W {} um is outside the {model} model bins ({} to {} um)", microns(self.width), microns(least_width), microns(most_width)));
        }
        if self.joined_heads && self.heads.windows(2).any(|pair| pair[0] != pair[1]) {
            return Err(format!("{name}: joined gates need their contacts on one side"));
        }
        Ok(())
    }

    pub fn end_column(&self) -> Nm {
        LICON_TO_GATE.value + LICON.value + DIFF_ENCLOSES_LICON_ONE_WAY.value
    }

    pub fn middle_column(&self) -> Nm {
        2 * LICON_TO_GATE.value + LICON.value
    }

    pub fn head(&self) -> Nm {
        self.polarity.licon_to_diff().value + LICON.value + POLY_ENCLOSES_LICON_ONE_WAY.value
    }

    pub fn diffusion_length(&self) -> Nm {
        let gates = self.heads.len() as Nm;
        2 * self.end_column() + gates * self.length + (gates - 1) * self.middle_column()
    }

    /// Draws the row with the diffusion's lower left corner at the origin.
    pub fn draw(&self, name: &str) -> MosLayout {
        let mut drawing = Drawing::new(name);
        let width = self.width;
        let diffusion = Rect::new(0, 0, self.diffusion_length(), width);
        drawing.add(Layer::Diff, diffusion);
        let implant = diffusion.grow(IMPLANT_ENCLOSES_DIFF.value);
        drawing.add(self.polarity.implant(), implant);

        let head = self.head();
        let gates: Vec<Rect> = (0..self.heads.len() as Nm)
            .map(|index| {
                let x = self.end_column() + index * (self.length + self.middle_column());
                Rect::new(x, 0, x + self.length, width)
            })
            .collect();

        // source and drain columns
        let mut edges = vec![DIFF_ENCLOSES_LICON_ONE_WAY.value];
        edges.extend(gates.iter().map(|gate| gate.x1 + LICON_TO_GATE.value));
        let mut columns = Vec::new();
        for x in edges {
            let rows = centred_run(DIFF_ENCLOSES_LICON_ONE_WAY.value, width - DIFF_ENCLOSES_LICON_ONE_WAY.value, LICON.value, LICON_SPACE.value);
            for y in &rows {
                drawing.add(Layer::Licon, Rect::sized(x, *y, LICON.value, LICON.value));
            }
            let first = rows[0];
            let last = rows[rows.len() - 1] + LICON.value;
            drawing.add(Layer::Li, Rect::new(x, first - LI_ENCLOSES_LICON_ONE_WAY.value, x + LICON.value, last + LI_ENCLOSES_LICON_ONE_WAY.value));
            let metal = crate::contacts::strap(&mut drawing, Rect::new(x, first, x + LICON.value, last)).expect("a transistor column holds an mcon");
            columns.push(metal);
        }

        // gates and their contact heads
        let mut heads = Vec::new();
        let mut head_cuts = Vec::new();
        let inset = LICON_TO_GATE.value + MET1_SPACE.value;
        let contact_row = |side: Side| match side {
            Side::Top => Rect::new(0, width + self.polarity.licon_to_diff().value, 0, width + self.polarity.licon_to_diff().value + LICON.value),
            Side::Bottom => Rect::new(0, -self.polarity.licon_to_diff().value - LICON.value, 0, -self.polarity.licon_to_diff().value),
        };
        for (gate, side) in gates.iter().zip(&self.heads) {
            let (low, high) = match side {
                Side::Top => (-POLY_PAST_GATE.value, width + head),
                Side::Bottom => (-head, width + POLY_PAST_GATE.value),
            };
            drawing.add(Layer::Poly, Rect::new(gate.x0, low, gate.x1, high));
        }
        let spans: Vec<(Nm, Nm, Side)> = if self.joined_heads {
            vec![(gates[0].x0, gates[gates.len() - 1].x1, self.heads[0])]
        } else {
            gates.iter().zip(&self.heads).map(|(gate, side)| (gate.x0, gate.x1, *side)).collect()
        };
        for (from, to, side) in spans {
            let row = contact_row(side);
            if self.joined_heads {
                let bar = match side {
                    Side::Top => Rect::new(from, row.y0 - POLY_ENCLOSES_LICON.value, to, width + head),
                    Side::Bottom => Rect::new(from, -head, to, row.y1 + POLY_ENCLOSES_LICON.value),
                };
                drawing.add(Layer::Poly, bar);
            }
            let li = Rect::new(from + inset, row.y0, to - inset, row.y1);
            let cuts = centred_run(li.x0 + LI_ENCLOSES_LICON_ONE_WAY.value, li.x1 - LI_ENCLOSES_LICON_ONE_WAY.value, LICON.value, LICON_SPACE.value);
            for x in &cuts {
                drawing.add(Layer::Licon, Rect::sized(*x, row.y0, LICON.value, LICON.value));
            }
            let cut_span = Rect::new(cuts[0], row.y0, cuts[cuts.len() - 1] + LICON.value, row.y1);
            drawing.add(Layer::Npc, cut_span.grow(NPC_ENCLOSES_POLY_LICON.value));
            let li = cut_span.grow_xy(LI_ENCLOSES_LICON_ONE_WAY.value, 0);
            drawing.add(Layer::Li, li);
            head_cuts.push((cut_span, li));
            let metal = crate::contacts::strap(&mut drawing, li).expect("a gate head holds an mcon");
            heads.push(metal);
        }

        let extent = drawing.shapes.iter().fold(implant, |total, (_, rect)| total.union(rect));
        MosLayout { drawing, diffusion, gates, columns, heads, extent, head_cuts }
    }
}

fn one() -> usize {
    1
}

/// An nfet or pfet table of a description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MosDescription {
    pub name: Option<String>,
    /// Width of each finger.
    pub w: f64,
    pub l: f64,
    #[serde(default = "one")]
    pub fingers: usize,
}

/// A 5 V transistor as a library cell: fingers in one diffusion, its body ring, well and thick-oxide marker.
#[derive(Clone, Debug)]
pub struct MosCell {
    pub name: Option<String>,
    pub polarity: Polarity,
    pub width: Nm,
    pub length: Nm,
    pub fingers: usize,
}

impl MosCell {
    pub fn from_description(polarity: Polarity, description: &MosDescription) -> Result<MosCell, String> {
        let _ = (polarity, description);
        Err("the MOS cell is not built yet".into())
    }
}

impl Generator for MosCell {
    fn name(&self) -> String {
        let device = match self.polarity {
            Polarity::N => "nfet_g5v0d10v5",
            Polarity::P => "pfet_g5v0d10v5",
        };
        self.name.clone().unwrap_or_else(|| format!("{device}_w{}_l{}_f{}", name_number(self.width), name_number(self.length), self.fingers))
    }

    fn ports(&self) -> Vec<Port> {
        let body = match self.polarity {
            Polarity::N => Use::Ground,
            Polarity::P => Use::Power,
        };
        vec![
            Port::signal("D", Direction::Inout),
            Port::signal("G", Direction::Input),
            Port::signal("S", Direction::Inout),
            Port::new("B", Direction::Inout, body),
        ]
    }

    fn netlist(&self) -> Subcircuit {
        Subcircuit::new(&self.name(), &self.ports())
    }

    fn drawing(&self) -> Result<Drawing, String> {
        Err("the MOS cell is not drawn yet".into())
    }
}
