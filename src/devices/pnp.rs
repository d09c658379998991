use serde::Deserialize;

use crate::drawing::Drawing;
use crate::geometry::{microns, nanometres, Nm, Point, Rect};
use crate::ring::{GuardRing, RingKind, RingLayout};
use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port, Use};
use crate::tech::*;
use crate::cell::{name_number, Generator};

/// The vertical pnp: a p+ emitter and an n+ base tap in a low-voltage nwell marked as a pnp. Its collector is the substrate.
#[derive(Clone, Debug)]
pub struct Pnp {
    /// Extra nwell beyond the least, on every side, kept free of metal as the light window.
    pub window: Nm,
    /// The extra nwell on the left and right sides, which may differ from `window` to make a flat window.
    pub window_x: Nm,
}

#[derive(Clone, Debug)]
pub struct PnpLayout {
    pub drawing: Drawing,
    pub emitter: Rect,
    pub well: Rect,
    /// Metal 1 over the emitter and the base tap. The emitter strap is repeated on metal 2.
    pub emitter_metal: Rect,
    pub base_metal: Rect,
    /// The light window: the whole well, under the fill blocks.
    pub window: Rect,
}

impl PnpLayout {
    /// The hole of the collector ring, which stands difftap.11 off the well.
    pub fn collector_hole(&self) -> Rect {
        self.well.grow(PTAP_TO_NWELL.value)
    }
}

impl Pnp {
    /// The same window on every side.
    pub fn square(window: Nm) -> Pnp {
        Pnp { window, window_x: window }
    }

    pub fn check(&self) -> Result<(), String> {
        for (margin, along) in [(self.window, ""), (self.window_x, " along x")] {
            if margin < 0 {
                return Err(format!("pnp: the light window margin{along} {} um is negative, and the well cannot be smaller than the least that difftap.8 and difftap.10 allow", microns(margin)));
            }
            if margin % crate::geometry::GRID != 0 {
                return Err(format!("pnp: the light window margin{along} {} um is off the 5 nm manufacturing grid", microns(margin)));
            }
        }
        Ok(())
    }

    /// Draws the pnp with the emitter's lower left corner at the origin. Nothing here is thick-oxide.
    pub fn draw(&self, name: &str) -> PnpLayout {
        let mut drawing = Drawing::new(name);
        let emitter = Rect::sized(0, 0, PNP_EMITTER, PNP_EMITTER);
        let base = Rect::sized(emitter.x1 + DIFFTAP_SPACE.value, 0, LICON.value + 2 * DIFF_ENCLOSES_LICON_ONE_WAY.value, PNP_EMITTER);
        drawing.add(Layer::Diff, emitter);
        drawing.add(Layer::Tap, base);

        let well = emitter.union(&base).grow(NWELL_ENCLOSES_PDIFF.value.max(NWELL_ENCLOSES_NTAP.value)).grow_xy(self.window_x, self.window);
        drawing.add(Layer::Nwell, well);
        drawing.add(Layer::PnpId, well);

        // fill blocks
        drawing.add(Layer::FillObsFom, well);
        // Magic reads FILLOBSPOLY into its active obstruction without cutting out diffusion, and that
        // obstruction would erase the emitter and the base tap, so the poly block leaves both open.
        let row = Rect::new(well.x0, emitter.y0, well.x1, emitter.y1);
        drawing.add_all(Layer::FillObsPoly, [
            Rect::new(well.x0, well.y0, well.x1, row.y0),
            Rect::new(well.x0, row.y1, well.x1, well.y1),
            Rect::new(well.x0, row.y0, emitter.x0, row.y1),
            Rect::new(emitter.x1, row.y0, base.x0, row.y1),
            Rect::new(base.x1, row.y0, well.x1, row.y1),
        ]);
        // Magic checks the metal blocks as metal, so a wire ending within a spacing of a block edge
        // is an error while a wire running into the block is not. The blocks therefore reach over the
        // collector ring, whose straps and rails then run into them.
        let ring = well.grow(PTAP_TO_NWELL.value + GuardRing::width());
        for layer in METAL_FILL_BLOCKS {
            drawing.add(layer, ring);
        }

        // the implants meet halfway between emitter and base
        let split = emitter.x1 + DIFFTAP_SPACE.value / 2;
        // and reach the collector ring's implant, so no narrow implant gap is left
        let reach = well.grow(PTAP_TO_NWELL.value - IMPLANT_ENCLOSES_DIFF.value);
        drawing.add(Layer::Psdm, Rect::new(reach.x0, reach.y0, split, reach.y1));
        drawing.add(Layer::Nsdm, Rect::new(split, reach.y0, reach.x1, reach.y1));

        // contacts
        let emitter_cuts = crate::contacts::cuts_in(emitter.grow(-DIFF_ENCLOSES_LICON_ONE_WAY.value), LICON.value, LICON_SPACE.value);
        drawing.add_all(Layer::Licon, emitter_cuts);
        drawing.add(Layer::Li, emitter);
        let emitter_metal = crate::contacts::strap(&mut drawing, emitter).expect("the emitter holds an mcon");
        // The emitter strap is repeated on metal 2 so that a via landing on it is enclosed on every
        // side. Magic fails a via whose metal 2 side meets the metal 2 block at zero enclosure.
        drawing.add(Layer::Met2, emitter_metal);
        let base_cut = Rect::centred(base.centre().x, base.centre().y, LICON.value, LICON.value);
        drawing.add(Layer::Licon, base_cut);
        let base_li = Rect::new(base_cut.x0, base.y0, base_cut.x1, base.y1);
        drawing.add(Layer::Li, base_li);
        let base_metal = crate::contacts::strap(&mut drawing, base_li).expect("the base holds an mcon");

        PnpLayout { drawing, emitter, well, emitter_metal, base_metal, window: well }
    }
}

impl Pnp {
    /// The pnp inside its own collector ring, as the library cells draw it, with the collector's metal 1 along the ring's top side.
    pub fn draw_collected(&self, name: &str) -> Result<(PnpLayout, RingLayout, Rect), String> {
        let mut pnp = self.draw(name);

        // collector ring, as the pixel draws it
        let ring = GuardRing { kind: RingKind::P, hole: pnp.collector_hole(), gap: false }.draw("collector");
        pnp.drawing.merge(&ring.drawing, Point::new(0, 0))?;
        let collector = crate::contacts::strap(&mut pnp.drawing, ring.sides[1]).ok_or("pnp: the collector ring holds no mcon")?;
        // the via keeps the emitter strap's metal 2 from floating
        crate::contacts::via(&mut pnp.drawing, pnp.emitter_metal.centre());
        Ok((pnp, ring, collector))
    }
}

/// A pnp table of a description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PnpDescription {
    pub name: Option<String>,
    /// Extra exposed well on each side.
    #[serde(default)]
    pub window: f64,
    /// Extra exposed well on the left and right sides, where it differs from `window`.
    pub window_x: Option<f64>,
}

/// The pnp as a library cell: its well, base tap and collector ring, outside the thick-oxide marker.
#[derive(Clone, Debug)]
pub struct PnpCell {
    pub name: Option<String>,
    pub pnp: Pnp,
}

impl PnpCell {
    pub fn from_description(description: &PnpDescription) -> Result<PnpCell, String> {
        let window = nanometres("pnp window", description.window)?;
        let window_x = match description.window_x {
            Some(along) => nanometres("pnp window_x", along)?,
            None => window,
        };
        let pnp = Pnp { window, window_x };
        pnp.check()?;
        Ok(PnpCell { name: description.name.clone(), pnp })
    }
}

impl PnpCell {
    /// The window part of the cell's name, with the margin along x where it differs (window0p3_x5p7).
    pub fn window_name(&self) -> String {
        let window = name_number(self.pnp.window);
        if self.pnp.window_x == self.pnp.window {
            format!("window{window}")
        } else {
            format!("window{window}_x{}", name_number(self.pnp.window_x))
        }
    }
}

impl Generator for PnpCell {
    fn name(&self) -> String {
        self.name.clone().unwrap_or_else(|| format!("pnp_05v5_w0p68_{}", self.window_name()))
    }

    fn ports(&self) -> Vec<Port> {
        vec![Port::new("C", Direction::Inout, Use::Ground), Port::signal("B", Direction::Input), Port::signal("E", Direction::Inout)]
    }

    fn netlist(&self) -> Subcircuit {
        let mut cell = Subcircuit::new(&self.name(), &self.ports());
        cell.add("xq1", &["C", "B", "E"], PNP, &[]);
        cell
    }

    fn drawing(&self) -> Result<Drawing, String> {
        self.pnp.check()?;
        let (pnp, _, collector) = self.pnp.draw_collected(&self.name())?;
        let mut drawing = pnp.drawing;
        drawing.label("C", Layer::Met1, collector);
        drawing.label("B", Layer::Met1, pnp.base_metal);
        drawing.label("E", Layer::Met1, pnp.emitter_metal);
        Ok(drawing)
    }
}
