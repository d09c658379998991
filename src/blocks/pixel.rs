use serde::Deserialize;

use crate::blocks::floor_plan::{amplifier_devices, in_line, ladder_devices, library_cells, sizes_name, snapped, source_foot, stacked, tap, via_landing, wire, Parts, Placed, Size, Wired, PIN_LENGTH};
use crate::devices::pnp::{PnpCell, PnpDescription};
use crate::drawing::{Drawing, Orient};
use crate::geometry::{nanometres, snap_up, Point, Rect};
use crate::netlist::Subcircuit;
use crate::primitives::diff_pair::PairCell;
use crate::ring::GuardRing;
use crate::primitives::ladder::LadderCell;
use crate::primitives::mirror::MirrorCell;
use crate::r#abstract::{Direction, Port, Use};
use crate::spacing::check_well_taps;
use crate::tech::*;
use crate::cell::Generator;

/// The pixel's description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PixelDescription {
    pub name: Option<String>,
    /// Where the sizes come from, recorded with the design.
    pub sizing: String,
    pub pair: Size,
    pub mirror: Size,
    /// Width and the length of each half of the ladder segment.
    pub ladder: Size,
    /// Extra base-well margin around the pnp, kept free of metal.
    #[serde(default)]
    pub light_window: f64,
    /// The margin on the left and right of the pnp, where it differs from light_window.
    pub light_window_x: Option<f64>,
    /// The least well area that no metal covers, in square microns, which the window check holds the layout to.
    pub light_area: Option<f64>,
}

/// The pixel: a pair, a mirror, a two-segment ladder and a pnp, each a library cell of the description's sizes.
#[derive(Clone, Debug)]
pub struct Pixel {
    pub name: Option<String>,
    pub pair: PairCell,
    pub mirror: MirrorCell,
    pub ladder: LadderCell,
    pub pnp: PnpCell,
}

impl Pixel {
    pub fn from_description(description: &PixelDescription) -> Result<Pixel, String> {
        let (pair, mirror, ladder) = library_cells(&description.pair, &description.mirror, &description.ladder)?;
        nanometres("light_window", description.light_window)?;
        if let Some(along) = description.light_window_x {
            nanometres("light_window_x", along)?;
        }
        let pnp = PnpCell::from_description(&PnpDescription { name: None, window: description.light_window, window_x: description.light_window_x })?;
        Ok(Pixel { name: description.name.clone(), pair, mirror, ladder, pnp })
    }

    pub fn ports() -> Vec<Port> {
        vec![
            Port::signal("LO", Direction::Inout),
            Port::signal("HI", Direction::Inout),
            Port::signal("OUT", Direction::Output),
            Port::signal("PH", Direction::Input),
            Port::new("VDD", Direction::Inout, Use::Power),
            Port::new("VSS", Direction::Inout, Use::Ground),
        ]
    }

    /// The floor plan: the ladder and the pnp side by side in a thin-oxide band along the bottom edge,
    /// the pair above the band and the mirror above the pair, with the pair's D1 under the mirror's IN.
    pub fn parts(&self) -> Result<Parts, String> {
        let pair = Placed::of(self.pair.drawing()?)?;
        let mirror = Placed::of(self.mirror.drawing()?)?;
        let ladder = Placed::of(self.ladder.drawing()?)?.turned(Orient::MX);
        let pnp = Placed::of(self.pnp.drawing()?)?;

        // tile width: the pair and the mirror, or the band where it is the longer
        let (pair_x, mirror_x, width) = in_line(&pair, &mirror)?;

        // band: the ladder from the left edge, then the pnp with its ring bottom in line with the ladder's
        let ladder_ring = ladder.extent(Layer::Tap)?;
        let pnp_ring = pnp.extent(Layer::Tap)?;
        let pnp_at = Point::new(ladder_ring.x1 + DIFFTAP_SPACE.value - pnp_ring.x0, ladder_ring.y0 - pnp_ring.y0);
        let pnp = pnp.moved(pnp_at);
        let pnp_ring = pnp.extent(Layer::Tap)?;
        // the next pixel's ladder ring keeps difftap.3 from this pnp's ring
        let band = (pnp_ring.x1 + DIFFTAP_SPACE.value - ladder_ring.x0).max(pnp.bounds().x1);
        let width = width.max(snap_up(band));
        if pnp.bounds().y0 < 0 {
            return Err("pixel: the pnp's ring bottom in line with the ladder's would put its implant below the tile".into());
        }

        let (pair, mirror) = stacked(pair, mirror, &ladder, Some(&pnp), pair_x, mirror_x)?;
        Ok(Parts { width, pair, mirror, ladder, pnp: Some(pnp) })
    }

    /// The drawing half: the library cells merged flat, the shapes that bridge them and the wiring.
    pub fn drawing(&self, name: &str) -> Result<Drawing, String> {
        let parts = self.parts()?;
        let Parts { width, pair, mirror, ladder, .. } = &parts;
        let width = *width;
        let pnp = parts.pnp.as_ref().ok_or("pixel: the floor plan holds no pnp")?;
        let mut top = Drawing::new(name);
        for part in [pair, mirror, ladder, pnp] {
            top.merge(&part.drawing, Point::new(0, 0))?;
        }
        let Wired { vss, vdd, middle, d2 } = wire(&mut top, &parts)?;

        // output on metal 2 along the column
        let (_, pad) = crate::contacts::via(&mut top, snapped(Point::new(d2.centre().x, middle)));
        let out = Rect::new(0, pad.y0, width, pad.y1);
        top.add(Layer::Met2, out);

        // tail: the emitter's metal 2 up to a via at the foot of the source column
        let emitter = pnp.port("E")?;
        let from = via_landing(snapped(emitter.centre()));
        let foot = source_foot(&mut top, pair)?;
        top.add(Layer::Met2, Rect::new(from.x0, from.y0, from.x1, foot.y1));
        let tail = Rect::new(from.x0.min(foot.x0), foot.y0, from.x1.max(foot.x1), foot.y1);
        top.add(Layer::Met2, tail);

        tap(&mut top, &parts, &[tail])?;

        // ladder ends to the tile edges, along the bottom sides of the ladder's and the pnp's rings
        let ring = ladder.extent(Layer::Tap)?;
        let (line_low, line_high) = (ring.y0 - MET1_ENCLOSES_MCON.value, ring.y0 + GuardRing::narrow_width() + MET1_ENCLOSES_MCON.value);
        let (first, last) = (ladder.port("T0")?, ladder.port("T2")?);
        let lo = Rect::new(0, line_low, first.x1, line_high);
        let hi = Rect::new(last.x0, line_low, width, line_high);
        top.add(Layer::Met1, lo);
        top.add(Layer::Met1, hi);
        top.add(Layer::Met1, Rect::new(first.x0, line_low, first.x1, first.y1));
        top.add(Layer::Met1, Rect::new(last.x0, line_low, last.x1, last.y1));

        // ports
        top.label("LO", Layer::Met1, Rect::new(0, lo.y0, PIN_LENGTH, lo.y1));
        top.label("HI", Layer::Met1, Rect::new(width - PIN_LENGTH, hi.y0, width, hi.y1));
        top.label("OUT", Layer::Met2, Rect::new(0, out.y0, PIN_LENGTH, out.y1));
        top.label("PH", Layer::Met1, pnp.port("B")?);
        top.label("VDD", Layer::Met1, Rect::new(0, vdd.y0, PIN_LENGTH, vdd.y1));
        top.label("VSS", Layer::Met1, Rect::new(0, vss.y0, PIN_LENGTH, vss.y1));
        check_well_taps(&top).map_err(|error| format!("pixel: {error}"))?;
        Ok(top)
    }
}

impl Generator for Pixel {
    fn name(&self) -> String {
        self.name.clone().unwrap_or_else(|| format!("pixel_{}_{}", sizes_name(&self.pair, &self.mirror, &self.ladder), self.pnp.window_name()))
    }

    fn ports(&self) -> Vec<Port> {
        Self::ports()
    }

    fn netlist(&self) -> Subcircuit {
        let mut pixel = Subcircuit::new(&self.name(), &Self::ports());
        amplifier_devices(&mut pixel, &self.pair, &self.mirror, "tail");
        pixel.add("xq1", &["VSS", "PH", "tail"], PNP, &[]);
        ladder_devices(&mut pixel, &self.ladder);
        pixel
    }

    fn drawing(&self) -> Result<Drawing, String> {
        Pixel::drawing(self, &self.name())
    }
}
