use serde::Deserialize;

use crate::drawing::Drawing;
use crate::geometry::{centred_run, Nm, Rect};
use crate::geometry::{microns, nanometres};
use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port, Use};
use crate::tech::*;
use crate::cell::{name_number, Generator};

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

impl ResistorStrip {
    pub fn check(&self, name: &str) -> Result<(), String> {
        if !RES_HIGH_PO_WIDTHS.contains(&self.width) {
            let offered: Vec<String> = RES_HIGH_PO_WIDTHS.iter().map(|width| microns(*width)).collect();
            return Err(format!("{name}: w {} um is no width of the {RESISTOR} model ({} um)", microns(self.width), offered.join(", ")));
        }
        // Magic takes the contact surround at each end out of the body and holds the rest to the least width
        for body in &self.bodies {
            if *body < RESISTOR_BODY_LENGTH.value {
                return Err(format!("{name}: l {} um is below {} ({} um)", microns(*body), RESISTOR_BODY_LENGTH.name, microns(RESISTOR_BODY_LENGTH.value)));
            }
        }
        Ok(())
    }

    /// Where the licon slots of a head lie across the strip, as many as rpm.1g to rpm.1k allow.
    fn head_slots(&self) -> Vec<Nm> {
        let (from, to) = (LI_ENCLOSES_LICON_ONE_WAY.value, self.width - LI_ENCLOSES_LICON_ONE_WAY.value);
        let slots = centred_run(from, to, RESISTOR_LICON_WIDTH.value, RESISTOR_LICON_SPACE.value);
        let allowed = RES_HIGH_PO_WIDTHS.iter().position(|width| *width == self.width).map_or(slots.len(), |index| RES_HIGH_PO_HEAD_CUTS[index]);
        if slots.len() <= allowed {
            return slots;
        }
        let used = allowed as Nm * (RESISTOR_LICON_WIDTH.value + RESISTOR_LICON_SPACE.value) - RESISTOR_LICON_SPACE.value;
        let start = crate::geometry::snap_down(from + (to - from - used) / 2);
        centred_run(start, start + used, RESISTOR_LICON_WIDTH.value, RESISTOR_LICON_SPACE.value)
    }

    /// The marker: rpm.3 around the poly, and at least rpm.1a across a narrow strip.
    fn marker(&self, poly: Rect) -> Rect {
        let marked = poly.grow(RPM_ENCLOSES_POLY.value);
        if marked.height() >= RPM_WIDTH.value {
            return marked;
        }
        let low = crate::geometry::snap_down(poly.y0 - (RPM_WIDTH.value - poly.height()) / 2);
        Rect::new(marked.x0, low, marked.x1, low + RPM_WIDTH.value)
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
        let marker = self.marker(poly);
        drawing.add(Layer::Rpm, marker);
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
        let slots = self.head_slots();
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
            // the mcons stay met1.5 in from the head's long edges, so the strap lies on the head whichever way it takes met1.5
            let landing = Rect::new(cut_from, 0, cut_to, width).grow_xy(0, -MET1_ENCLOSES_MCON_ONE_WAY.value);
            let metal = crate::contacts::strap(&mut drawing, landing).expect("a head holds an mcon");
            head_metal.push(metal);
        }

        let extent = marked.union(&marker);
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
        let cell = ResistorCell {
            name: description.name.clone(),
            width: nanometres("res_high_po w", description.w)?,
            length: nanometres("res_high_po l", description.l)?,
            segments: description.segments,
        };
        cell.check()?;
        Ok(cell)
    }

    pub fn check(&self) -> Result<(), String> {
        if self.segments == 0 {
            return Err(format!("{}: segments 0, a {RESISTOR} cell needs at least one segment", self.name()));
        }
        self.strip().check(&self.name())
    }

    pub fn strip(&self) -> ResistorStrip {
        ResistorStrip { width: self.width, bodies: vec![self.length; self.segments] }
    }
}

/// The body ring around a strip, returning its metal 1 strap. The tap stands poly.9 off the strip. Its long
/// sides are one licon wide and contacted, while the ends carry no licon and are drawn at the least tap width.
fn body_ring(drawing: &mut Drawing, strip: Rect) -> Result<Rect, String> {
    let hole = strip.grow(POLY_RESISTOR_TO_DIFF.value);
    let outer = hole.grow_xy(DIFF_WIDTH.value, LICON.value);
    let sides = outer.ring_sides(&hole);
    drawing.add_all(Layer::Tap, sides);
    drawing.add(Layer::Psdm, outer.grow(IMPLANT_ENCLOSES_DIFF.value));

    // contacts along the long sides
    let inset = TAP_ENCLOSES_LICON_ONE_WAY.value;
    for side in &sides[..2] {
        drawing.add(Layer::Li, *side);
        let run = centred_run(side.x0 + inset, side.x1 - inset, LICON.value, LICON_SPACE.value);
        drawing.add_all(Layer::Licon, run.iter().map(|x| Rect::sized(*x, side.y0, LICON.value, LICON.value)));
    }
    crate::contacts::strap(drawing, sides[0].grow_xy(-inset, 0)).ok_or_else(|| "the body ring holds no mcon".to_string())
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
        let mut cell = Subcircuit::new(&self.name(), &self.ports());
        let size = [("w", microns(self.width)), ("l", microns(self.length))];
        for index in 0..self.segments {
            let (from, to) = (format!("R{index}"), format!("R{}", index + 1));
            cell.add(&format!("xr{}", index + 1), &[&from, &to, "B"], RESISTOR, &size);
        }
        cell
    }

    fn drawing(&self) -> Result<Drawing, String> {
        self.check()?;
        let strip = self.strip().draw(&self.name());
        let mut drawing = strip.drawing;
        let body = body_ring(&mut drawing, strip.poly)?;

        for (index, head) in strip.head_metal.iter().enumerate() {
            drawing.label(&format!("R{index}"), Layer::Met1, *head);
        }
        drawing.label("B", Layer::Met1, body);
        Ok(drawing)
    }
}
