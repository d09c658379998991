use serde::Deserialize;

use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port, Use};
use crate::cell::{Built, Generator};
use crate::drawing::Drawing;
use crate::geometry::{Point, Rect};
use crate::ring::{hole_around, GuardRing, RingKind};
use crate::spacing::{extent, features, intersection, ring_clearance, ring_well_enclosure, surroundings, well_holds_active, Surroundings};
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
        check_well_port(&inner.drawing, &inner.ports).map_err(|error| format!("{called}: {error}"))?;
        let power_well = inner.ports.iter().any(|port| port.usage == Use::Power && port.well);
        let inside = surroundings(&inner.drawing, power_well);
        if extent(&inner.drawing, Layer::Hvi).is_some() && !inside.thick {
            return Err(format!("{called}: hvi covers only part of {}, and the ring's tap may not cross the hvi edge (hvi.4)", inner.name));
        }

        // a p ring reaches the substrate, which every ground port of the library already is
        let joined = match kind {
            RingKind::P => inner.ports.iter().any(|port| port.usage == Use::Ground),
            RingKind::N => power_well,
        };
        let tie = (!joined).then(|| {
            let mut tie = "TIE".to_string();
            let mut index = 1;
            while inner.ports.iter().any(|port| port.name == tie) {
                tie = format!("TIE{index}");
                index += 1;
            }
            match kind {
                RingKind::P => Port::new(&tie, Direction::Inout, Use::Ground),
                RingKind::N => Port::new(&tie, Direction::Inout, Use::Power).of_well(),
            }
        });
        Ok(RingCell { name: description.name.clone(), kind, inner: inner.clone(), inside, tie })
    }

    /// The ring tap's hole: every feature of the inner cell grown by what the ring table asks of it.
    pub fn hole(&self) -> Result<Rect, String> {
        let kept = features(&self.inner.drawing).into_iter().filter_map(|(feature, rect)| ring_clearance(self.kind, &self.inside, feature).map(|distance| (rect, distance)));
        hole_around(kept).ok_or_else(|| format!("{} holds nothing to ring", self.inner.name))
    }

    /// Mcons and metal 1 on every side, returning the strap's four sides. The runs of mcons stop short
    /// of the corners by mcon.2, so that copies of the cell side by side keep it where they share a side.
    fn draw_strap(&self, drawing: &mut Drawing, outer: Rect, hole: Rect) -> Result<[Rect; 4], String> {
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
        let strap = outer.grow(MET1_ENCLOSES_MCON.value).ring_sides(&hole.grow(-MET1_ENCLOSES_MCON.value));
        drawing.add_all(Layer::Met1, strap);
        Ok(strap)
    }

    /// The ring's implant, joined to the inner cell's where that is the outermost.
    fn draw_implant(&self, drawing: &mut Drawing, outer: Rect, hole: Rect) {
        let implant = match self.kind {
            RingKind::P => Layer::Psdm,
            RingKind::N => Layer::Nsdm,
        };
        let mut implant_hole = hole.grow(-IMPLANT_ENCLOSES_DIFF.value);
        if self.inside.outer_implant == Some(implant) {
            if let Some(inner_implant) = extent(&self.inner.drawing, implant) {
                implant_hole = intersection(&implant_hole, &inner_implant);
            }
        }
        drawing.add_all(implant, outer.grow(IMPLANT_ENCLOSES_DIFF.value).ring_sides(&implant_hole));
    }

    /// The n ring's well, joined to the inner well of the same net or else a frame of its own at least
    /// nwell.1 wide. Returns its outer edge.
    fn draw_well(&self, drawing: &mut Drawing, outer: Rect, hole: Rect) -> Option<Rect> {
        if self.kind == RingKind::P {
            return None;
        }
        let enclosure = ring_well_enclosure(self.inside.thick).value;
        let mut well_hole = hole.grow(-enclosure);
        let mut well_outer = outer.grow(enclosure);
        match extent(&self.inner.drawing, Layer::Nwell) {
            Some(inner_well) if self.inside.power_well => well_hole = intersection(&well_hole, &inner_well),
            _ => well_outer = well_outer.union(&well_hole.grow(NWELL_WIDTH.value)),
        }
        drawing.add_all(Layer::Nwell, well_outer.ring_sides(&well_hole));
        Some(well_outer)
    }
}

/// Refuses a cell whose ports and drawing disagree about its well: a power port declared the net of
/// the outermost well where the nwell does not hold every diffusion and tap, or such an nwell where
/// the cell has power ports and none is declared its net.
pub fn check_well_port(drawing: &Drawing, ports: &[Port]) -> Result<(), String> {
    let cell = &drawing.name;
    if drawing.bounds().is_none() {
        return Err(format!("{cell} has nothing drawn to check its well against"));
    }
    let power: Vec<&Port> = ports.iter().filter(|port| port.usage == Use::Power).collect();
    let holds = well_holds_active(drawing);
    match power.iter().find(|port| port.well) {
        Some(port) if !holds => {
            let shows = if drawing.flat(Layer::Nwell).is_empty() { "it has no nwell" } else { "its nwell does not hold every diffusion and tap" };
            Err(format!("{cell} declares {} the net of its outermost well, but {shows}", port.name))
        }
        None if holds && !power.is_empty() => {
            let names: Vec<&str> = power.iter().map(|port| port.name.as_str()).collect();
            Err(format!("the nwell of {cell} holds every diffusion and tap, but no power port ({}) is declared its net", names.join(", ")))
        }
        _ => Ok(()),
    }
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
        // a p ring's tap lies outside every nwell of the inner cell, so no inner well is outermost
        if self.kind == RingKind::P {
            for port in &mut ports {
                port.well = false;
            }
        }
        ports.extend(self.tie.clone());
        ports
    }

    fn netlist(&self) -> Subcircuit {
        let mut netlist = Subcircuit::new(&self.name(), &self.ports());
        if let Some(inner) = &self.inner.netlist {
            netlist.adopt(inner);
            let nets: Vec<&str> = inner.ports.iter().map(String::as_str).collect();
            netlist.add("x1", &nets, &inner.name, &[]);
        }
        netlist
    }

    fn drawing(&self) -> Result<Drawing, String> {
        let name = self.name();
        let inner = &self.inner.drawing;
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

        // metal 1 all round
        let strap = self.draw_strap(&mut drawing, outer, hole)?;
        let strap_outer = outer.grow(MET1_ENCLOSES_MCON.value);

        // implant
        self.draw_implant(&mut drawing, outer, hole);

        // the n ring's well
        let well = self.draw_well(&mut drawing, outer, hole);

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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::Rect;

    const DEVICES: &str = "[[nfet]]\nw = 1.0\nl = 0.5\n[[pfet]]\nw = 1.0\nl = 0.5\n[[pnp]]\n[[pair]]\ndevice = \"pfet\"\nw = 1.0\nl = 0.5\n[[mirror]]\ndevice = \"pfet\"\nw = 1.0\nl = 0.5\n";

    fn cells(text: &str) -> Vec<Built> {
        crate::build(&toml::from_str(text).unwrap()).unwrap()
    }

    fn cell(name: &str) -> Built {
        cells(DEVICES).into_iter().find(|cell| cell.name == name).unwrap()
    }

    fn power(name: &str) -> Port {
        Port::new(name, Direction::Inout, Use::Power)
    }

    #[test]
    fn every_library_cell_and_its_rings_agree_with_their_ports() {
        let description = crate::read_description(std::path::Path::new("designs/library.toml")).unwrap();
        let library = crate::build(&description).unwrap();
        let devices = ["nfet_", "pfet_", "pnp_", "receptor_", "res_high_po_", "pair_", "mirror_", "ladder_", "ring_"];
        let inner_cells: Vec<&Built> = library.iter().filter(|cell| devices.iter().any(|prefix| cell.name.starts_with(prefix))).collect();
        assert!(inner_cells.len() > 30, "{}", inner_cells.len());
        for inner in inner_cells {
            assert_eq!(check_well_port(&inner.drawing, &inner.ports), Ok(()), "{}", inner.name);
            for kind in ["p", "n"] {
                let ring = RingCell::from_description(&RingDescription { name: None, kind: kind.into(), cell: inner.name.clone() }, inner).unwrap().built().unwrap();
                assert_eq!(check_well_port(&ring.drawing, &ring.ports), Ok(()), "{}", ring.name);
            }
        }
    }

    #[test]
    fn the_pfet_body_is_the_well_and_the_nfet_body_is_not() {
        let wells = |name: &str| -> Vec<String> { cell(name).ports.iter().filter(|port| port.well).map(|port| port.name.clone()).collect() };
        assert_eq!(wells("pfet_g5v0d10v5_w1_l0p5_f1"), ["B"]);
        assert_eq!(wells("pair_pfet_w1_l0p5_f1"), ["B"]);
        assert_eq!(wells("mirror_pfet_w1_l0p5_r1"), ["B"]);
        assert!(wells("nfet_g5v0d10v5_w1_l0p5_f1").is_empty());
        assert!(wells("pnp_05v5_w0p68_window0").is_empty());
    }

    #[test]
    fn the_tie_follows_the_ports() {
        let ring = |kind: &str, inner: &Built| RingCell::from_description(&RingDescription { name: None, kind: kind.into(), cell: inner.name.clone() }, inner);
        let (nfet, pfet, pnp) = (cell("nfet_g5v0d10v5_w1_l0p5_f1"), cell("pfet_g5v0d10v5_w1_l0p5_f1"), cell("pnp_05v5_w0p68_window0"));
        assert!(ring("n", &pfet).unwrap().tie.is_none());
        assert!(ring("p", &nfet).unwrap().tie.is_none());
        assert!(ring("p", &pnp).unwrap().tie.is_none());
        let tie = ring("n", &nfet).unwrap().tie.unwrap();
        assert!(tie.usage == Use::Power && tie.well, "{tie:?}");
        let tie = ring("p", &pfet).unwrap().tie.unwrap();
        assert!(tie.usage == Use::Ground && !tie.well, "{tie:?}");
        assert!(ring("n", &pnp).unwrap().tie.unwrap().well);
        assert!(ring("p", &pfet).unwrap().ports().iter().all(|port| !port.well));

        let mut undeclared = pfet.clone();
        undeclared.ports.iter_mut().for_each(|port| port.well = false);
        let error = ring("n", &undeclared).unwrap_err();
        assert!(error.starts_with("ring_n_pfet_g5v0d10v5_w1_l0p5_f1: ") && error.contains("(B)"), "{error}");
    }

    #[test]
    fn a_tap_just_outside_the_declared_well_is_refused() {
        let pfet = cell("pfet_g5v0d10v5_w1_l0p5_f1");
        let well = extent(&pfet.drawing, Layer::Nwell).unwrap();
        let mut inside = pfet.drawing.clone();
        inside.add(Layer::Tap, Rect::new(well.x1 - 300, well.y0, well.x1, well.y0 + 300));
        assert_eq!(check_well_port(&inside, &pfet.ports), Ok(()));
        let mut outside = pfet.drawing.clone();
        outside.add(Layer::Tap, Rect::new(well.x1 - 295, well.y0, well.x1 + 5, well.y0 + 300));
        let error = check_well_port(&outside, &pfet.ports).unwrap_err();
        assert!(error.contains("declares B") && error.contains("does not hold every diffusion and tap"), "{error}");
    }

    #[test]
    fn a_well_that_holds_everything_needs_a_declared_power_port() {
        let pfet = cell("pfet_g5v0d10v5_w1_l0p5_f1");
        for ports in [vec![power("VDD"), power("B")], vec![power("B"), power("VDD")]] {
            let error = check_well_port(&pfet.drawing, &ports).unwrap_err();
            assert!(error.contains("no power port (VDD, B)") || error.contains("no power port (B, VDD)"), "{error}");
        }
        for ports in [vec![power("VDD"), power("B").of_well()], vec![power("B").of_well(), power("VDD")]] {
            assert_eq!(check_well_port(&pfet.drawing, &ports), Ok(()));
        }
        let signal_only = [Port::signal("B", Direction::Inout)];
        assert_eq!(check_well_port(&pfet.drawing, &signal_only), Ok(()));
    }

    #[test]
    fn a_declared_well_port_needs_an_nwell_and_a_drawing() {
        let nfet = cell("nfet_g5v0d10v5_w1_l0p5_f1");
        assert_eq!(check_well_port(&nfet.drawing, &nfet.ports), Ok(()));
        for ports in [vec![power("VDD"), power("B").of_well()], vec![power("B").of_well(), power("VDD")]] {
            let error = check_well_port(&nfet.drawing, &ports).unwrap_err();
            assert!(error.contains("declares B") && error.contains("it has no nwell"), "{error}");
        }
        let error = check_well_port(&Drawing::new("blank"), &[power("B").of_well()]).unwrap_err();
        assert!(error.contains("blank") && error.contains("nothing"), "{error}");
        assert!(check_well_port(&Drawing::new("blank"), &[]).is_err());
    }
}
