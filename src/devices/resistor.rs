use serde::Deserialize;

use crate::drawing::Drawing;
use crate::geometry::{centred_run, Nm, Point, Rect};
use crate::geometry::microns;
use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port, Use};
use crate::tech::*;
use crate::{name_number, Generator};

/// A straight res_high_po strip along x of several bodies in series, with a contact head at each end and between bodies.
#[derive(Clone, Debug)]
pub struct ResistorStrip {
    pub width: Nm,
    /// The length of each body, as the model's l (the poly-resistor marker's length).
    pub bodies: Vec<Nm>,
}

#[derive(Clone, Debug)]
pub struct StripLayout {
    pub drawing: Drawing,
    pub poly: Rect,
    /// Local interconnect over each head, left to right.
    pub heads: Vec<Rect>,
    /// Metal 1 over each head.
    pub head_metal: Vec<Rect>,
    /// Everything of the strip: poly, marker, implant and cut layers.
    pub extent: Rect,
}

impl StripLayout {
    pub fn moved(&self, by: Point) -> StripLayout {
        let each = |rects: &[Rect]| rects.iter().map(|rect| rect.moved(by)).collect::<Vec<Rect>>();
        StripLayout { drawing: self.drawing.moved(by), poly: self.poly.moved(by), heads: each(&self.heads), head_metal: each(&self.head_metal), extent: self.extent.moved(by) }
    }
}

impl ResistorStrip {
    pub fn check(&self, name: &str) -> Result<(), String> {
        if !RES_HIGH_PO_WIDTHS.contains(&self.width) {
            let offered: Vec<String> = RES_HIGH_PO_WIDTHS.iter().map(|width| microns(*width)).collect();
            return Err(format!("{name}: w {} um is no width of the {RESISTOR} model ({} um)", microns(self.width), offered.join(", ")));
        }
        for body in &self.bodies {
            if *body < POLY_WIDTH.value {
                return Err(format!("{name}: l {} um is below {} ({} um)", microns(*body), POLY_WIDTH.name, microns(POLY_WIDTH.value)));
            }
        }
        Ok(())
    }

    /// Poly head length outside the marker: the marker reaches 80 nm into the head, up to the cut.
    fn outer_head(&self) -> Nm {
        POLY_RESISTOR_HEAD.value - LI_ENCLOSES_LICON_ONE_WAY.value
    }

    fn inner_head(&self) -> Nm {
        POLY_RESISTOR_HEAD.value - 2 * LI_ENCLOSES_LICON_ONE_WAY.value
    }

    pub fn length(&self) -> Nm {
        2 * self.outer_head() + (self.bodies.len() as Nm - 1) * self.inner_head() + self.bodies.iter().sum::<Nm>()
    }

    /// Draws the strip with the poly's lower left corner at the origin.
    pub fn draw(&self, name: &str) -> StripLayout {
        let mut drawing = Drawing::new(name);
        let width = self.width;
        let poly = Rect::new(0, 0, self.length(), width);
        drawing.add(Layer::Poly, poly);
        let marked = poly.grow(RPM_ENCLOSES_POLY.value);
        drawing.add(Layer::Rpm, marked);
        drawing.add(Layer::Psdm, marked);
        drawing.add(Layer::Npc, marked);

        // heads and bodies along x
        let mut head_spans = Vec::new();
        let mut x = 0;
        for (index, body) in self.bodies.iter().enumerate() {
            let head = if index == 0 { self.outer_head() } else { self.inner_head() };
            head_spans.push((x, x + head));
            x += head;
            drawing.add(Layer::PolyRes, Rect::new(x, 0, x + body, width));
            x += body;
        }
        head_spans.push((x, x + self.outer_head()));

        let mut heads = Vec::new();
        let mut head_metal = Vec::new();
        let slots = centred_run(LI_ENCLOSES_LICON_ONE_WAY.value, width - LI_ENCLOSES_LICON_ONE_WAY.value, RESISTOR_LICON_WIDTH.value, RESISTOR_LICON_SPACE.value);
        let last = head_spans.len() - 1;
        for (index, (from, to)) in head_spans.iter().enumerate() {
            // the cut runs from the marker's edge, 2 um long
            let (cut_from, cut_to) = match index {
                0 => (to - RESISTOR_LICON_LENGTH.value, *to),
                _ if index == last => (*from, from + RESISTOR_LICON_LENGTH.value),
                _ => (*from, *to),
            };
            for y in &slots {
                drawing.add(Layer::Licon, Rect::new(cut_from, *y, cut_to, y + RESISTOR_LICON_WIDTH.value));
            }
            let li = Rect::new(*from, 0, *to, width);
            drawing.add(Layer::Li, li);
            heads.push(li);
            let metal = crate::contacts::strap(&mut drawing, Rect::new(cut_from, 0, cut_to, width).grow_xy(0, -DIFF_ENCLOSES_LICON_ONE_WAY.value)).expect("a head holds an mcon");
            head_metal.push(metal);
        }

        let extent = marked;
        StripLayout { drawing, poly, heads, head_metal, extent }
    }
}

fn one() -> usize {
    1
}

/// A res_high_po table of a description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ResistorDescription {
    pub name: Option<String>,
    /// A width that the model offers.
    pub w: f64,
    /// Length of each segment.
    pub l: f64,
    #[serde(default = "one")]
    pub segments: usize,
}

/// A res_high_po strip of equal segments in series as a library cell, with its body ring.
#[derive(Clone, Debug)]
pub struct ResistorCell {
    pub name: Option<String>,
    pub width: Nm,
    pub length: Nm,
    pub segments: usize,
}

impl ResistorCell {
    pub fn from_description(description: &ResistorDescription) -> Result<ResistorCell, String> {
        let _ = description;
        Err("the resistor cell is not built yet".into())
    }
}

impl Generator for ResistorCell {
    fn name(&self) -> String {
        self.name.clone().unwrap_or_else(|| format!("res_high_po_w{}_l{}_s{}", name_number(self.width), name_number(self.length), self.segments))
    }

    /// R0 to RN along the strip, then the body.
    fn ports(&self) -> Vec<Port> {
        let mut ports: Vec<Port> = (0..=self.segments).map(|index| Port::signal(&format!("R{index}"), Direction::Inout)).collect();
        ports.push(Port::new("B", Direction::Inout, Use::Ground));
        ports
    }

    fn netlist(&self) -> Subcircuit {
        Subcircuit::new(&self.name(), &self.ports())
    }

    fn drawing(&self) -> Result<Drawing, String> {
        Err("the resistor cell is not drawn yet".into())
    }
}
