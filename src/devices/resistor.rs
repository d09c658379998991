use crate::drawing::Drawing;
use crate::geometry::{centred_run, Nm, Rect};
use crate::netlist::microns;
use crate::tech::*;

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
            let metal = crate::devices::strap(&mut drawing, Rect::new(cut_from, 0, cut_to, width).grow_xy(0, -DIFF_ENCLOSES_LICON_ONE_WAY.value)).expect("a head holds an mcon");
            head_metal.push(metal);
        }

        let extent = marked;
        StripLayout { drawing, poly, heads, head_metal, extent }
    }
}
