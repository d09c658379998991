use serde::Deserialize;

use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port, Use};
use crate::{Built, Generator};
use crate::drawing::Drawing;
use crate::geometry::{Point, Rect};
use crate::ring::{hole_around, GuardRing, RingKind};
use crate::spacing::{extent, features, intersection, ring_clearance, ring_well_enclosure, surroundings, Surroundings};
use crate::tech::*;

/// A ring table of a description: a ring around another cell of the description.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RingDescription {
    pub name: Option<String>,
    /// p (a p+ substrate ring) or n (an n+ ring in an nwell)
    pub kind: String,
    /// The cell it surrounds, by name.
    pub cell: String,
}

/// A closed, contacted ring around a library cell, spaced from the cell's layers by the rules.
#[derive(Clone, Debug)]
pub struct RingCell {
    pub name: Option<String>,
    pub kind: RingKind,
    pub inner: Built,
    pub inside: Surroundings,
    /// The port of the ring's own net, where no inner port is on it.
    pub tie: Option<Port>,
}

impl RingCell {
    pub fn from_description(description: &RingDescription, inner: &Built) -> Result<RingCell, String> {
        let called = description.name.clone().unwrap_or_else(|| format!("ring_{}_{}", description.kind, inner.name));
        let kind = match description.kind.as_str() {
            "p" => RingKind::P,
            "n" => RingKind::N,
            other => return Err(format!("{called}: ring kind {other:?} is neither p (a p+ substrate ring) nor n (an n+ ring in an nwell)")),
        };
        if inner.netlist.is_none() {
            return Err(format!("{called}: {} is a test structure, and a ring goes only around a library cell", inner.name));
        }
        let power = inner.ports.iter().any(|port| port.usage == Use::Power);
        let inside = surroundings(&inner.drawing, power);
        if extent(&inner.drawing, Layer::Hvi).is_some() && !inside.thick {
            return Err(format!("{called}: hvi covers only part of {}, and the ring's tap may not cross the hvi edge (hvi.4)", inner.name));
        }

        // a p ring reaches the substrate, which every ground port of the library already is
        let joined = match kind {
            RingKind::P => inner.ports.iter().any(|port| port.usage == Use::Ground),
            RingKind::N => inside.power_well,
        };
        let tie = (!joined).then(|| {
            let mut tie = "TIE".to_string();
            let mut index = 1;
            while inner.ports.iter().any(|port| port.name == tie) {
                tie = format!("TIE{index}");
                index += 1;
            }
            let usage = match kind {
                RingKind::P => Use::Ground,
                RingKind::N => Use::Power,
            };
            Port::new(&tie, Direction::Inout, usage)
        });
        Ok(RingCell { name: description.name.clone(), kind, inner: inner.clone(), inside, tie })
    }

    /// The ring tap's hole: every feature of the inner cell grown by what the ring table asks of it.
    pub fn hole(&self) -> Result<Rect, String> {
        let kept = features(&self.inner.drawing).into_iter().filter_map(|(feature, rect)| ring_clearance(self.kind, &self.inside, feature).map(|distance| (rect, distance)));
        hole_around(kept).ok_or_else(|| format!("{} holds nothing to ring", self.inner.name))
    }
}

/// Adds a child subcircuit and everything it uses.
pub fn adopt(netlist: &mut Subcircuit, child: &Subcircuit) {
    for grandchild in &child.children {
        netlist.uses(grandchild);
    }
    netlist.uses(child);
}

impl Generator for RingCell {
    fn name(&self) -> String {
        let kind = match self.kind {
            RingKind::P => "p",
            RingKind::N => "n",
        };
        self.name.clone().unwrap_or_else(|| format!("ring_{kind}_{}", self.inner.name))
    }

    fn ports(&self) -> Vec<Port> {
        let mut ports = self.inner.ports.clone();
        ports.extend(self.tie.clone());
        ports
    }

    fn netlist(&self) -> Subcircuit {
        let mut netlist = Subcircuit::new(&self.name(), &self.ports());
        if let Some(inner) = &self.inner.netlist {
            adopt(&mut netlist, inner);
            let nets: Vec<&str> = inner.ports.iter().map(String::as_str).collect();
            netlist.add("x1", &nets, &inner.name, &[]);
        }
        netlist
    }

    fn drawing(&self) -> Result<Drawing, String> {
        let name = self.name();
        let inner = &self.inner.drawing;
        let thick = self.inside.thick;
        let hole = self.hole()?;
        let mut drawing = Drawing::new(&name);
        drawing.place(inner, Point::new(0, 0))?;

        // tap, contacts and li, one contact wide
        let ring = GuardRing { kind: self.kind, hole, gap: false }.draw_narrow(&name);
        let outer = ring.outer;
        for (layer, rect) in &ring.drawing.shapes {
            if matches!(layer, Layer::Tap | Layer::Licon | Layer::Li) {
                drawing.add(*layer, *rect);
            }
        }
        for side in &ring.sides {
            if !ring.drawing.shapes.iter().any(|(layer, rect)| *layer == Layer::Licon && side.contains(rect)) {
                return Err(format!("a side of the ring holds no licon ({})", LICON.name));
            }
        }

        // metal 1 all round; the runs of mcons stop short of the corners by mcon.2, so that copies
        // of the cell side by side keep it where they share a side
        let clear = GuardRing::narrow_width() + MCON_SPACE.value;
        let mut cuts = Vec::new();
        for region in [
            Rect::new(outer.x0 + clear, outer.y0, outer.x1 - clear, hole.y0),
            Rect::new(outer.x0 + clear, hole.y1, outer.x1 - clear, outer.y1),
            Rect::new(outer.x0, outer.y0 + clear, hole.x0, outer.y1 - clear),
            Rect::new(hole.x1, outer.y0 + clear, outer.x1, outer.y1 - clear),
        ] {
            let run = crate::contacts::cuts_in(region, MCON.value, MCON_SPACE.value);
            if run.is_empty() {
                return Err(format!("a side of the ring holds no mcon ({})", MCON.name));
            }
            cuts.extend(run);
        }
        drawing.add_all(Layer::Mcon, cuts);
        let strap_outer = outer.grow(MET1_ENCLOSES_MCON.value);
        let strap = strap_outer.ring_sides(&hole.grow(-MET1_ENCLOSES_MCON.value));
        drawing.add_all(Layer::Met1, strap);

        // implant, joined to the inner cell's where that is the outermost
        let implant = match self.kind {
            RingKind::P => Layer::Psdm,
            RingKind::N => Layer::Nsdm,
        };
        let mut implant_hole = hole.grow(-IMPLANT_ENCLOSES_DIFF.value);
        if self.inside.outer_implant == Some(implant) {
            if let Some(inner_implant) = extent(inner, implant) {
                implant_hole = intersection(&implant_hole, &inner_implant);
            }
        }
        drawing.add_all(implant, outer.grow(IMPLANT_ENCLOSES_DIFF.value).ring_sides(&implant_hole));

        // the n ring's well, joined to the inner well of the same net or else a frame of its own at least nwell.1 wide
        let mut well = None;
        if self.kind == RingKind::N {
            let enclosure = ring_well_enclosure(thick).value;
            let mut well_hole = hole.grow(-enclosure);
            let mut well_outer = outer.grow(enclosure);
            match extent(inner, Layer::Nwell) {
                Some(inner_well) if self.inside.power_well => well_hole = intersection(&well_hole, &inner_well),
                _ => well_outer = well_outer.union(&well_hole.grow(NWELL_WIDTH.value)),
            }
            drawing.add_all(Layer::Nwell, well_outer.ring_sides(&well_hole));
            well = Some(well_outer);
        }

        // thick oxide and the metal fill blocks reach over the ring
        if let Some(inner_hvi) = extent(inner, Layer::Hvi) {
            let mut hvi = inner_hvi.union(&outer.grow(HVI_ENCLOSES_DIFF.value));
            if let Some(well) = well {
                hvi = hvi.union(&well);
            }
            drawing.add(Layer::Hvi, hvi);
        }
        for layer in METAL_FILL_BLOCKS {
            if let Some(block) = extent(inner, layer) {
                drawing.add(layer, block.union(&strap_outer));
            }
        }

        drawing.labels.extend(inner.labels.iter().cloned());
        if let Some(tie) = &self.tie {
            drawing.label(&tie.name, Layer::Met1, strap[0]);
        }
        drawing.at_origin()
    }
}
