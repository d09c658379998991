use serde::Deserialize;

use crate::devices::pnp::Pnp;
use crate::devices::resistor::StripLayout;
use crate::drawing::Drawing;
use crate::geometry::{microns, nanometres, Point, Rect};
use crate::netlist::Subcircuit;
use crate::primitives::diff_pair::DiffPair;
use crate::primitives::guard_ring::{GuardRing, RingKind};
use crate::primitives::ladder::LadderSegment;
use crate::primitives::mirror::Mirror;
use crate::r#abstract::{Direction, Port, Use};
use crate::tech::*;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Size {
    pub w: f64,
    pub l: f64,
}

/// The pixel's description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PixelDescription {
    /// Where the sizes come from, recorded with the design.
    pub sizing: String,
    pub pair: Size,
    pub mirror: Size,
    /// Width and the length of each half of the ladder segment.
    pub ladder: Size,
    /// Extra base-well margin around the pnp, kept free of metal.
    #[serde(default)]
    pub light_window: f64,
    /// The least well area that no metal covers, in square microns, which the window check holds the layout to.
    pub light_area: Option<f64>,
}

#[derive(Clone, Debug)]
pub struct Pixel {
    pub pair: DiffPair,
    pub mirror: Mirror,
    pub ladder: LadderSegment,
    pub pnp: Pnp,
}

impl Pixel {
    pub fn from_description(description: &PixelDescription) -> Result<Pixel, String> {
        let pixel = Pixel {
            pair: DiffPair { width: nanometres("pair w", description.pair.w)?, length: nanometres("pair l", description.pair.l)? },
            mirror: Mirror { width: nanometres("mirror w", description.mirror.w)?, length: nanometres("mirror l", description.mirror.l)? },
            ladder: LadderSegment { width: nanometres("ladder w", description.ladder.w)?, half: nanometres("ladder l", description.ladder.l)? },
            pnp: Pnp { window: nanometres("light_window", description.light_window)? },
        };
        pixel.pair.check()?;
        pixel.mirror.check()?;
        pixel.ladder.check()?;
        pixel.pnp.check()?;
        Ok(pixel)
    }

    /// The netlist half, from the description alone.
    pub fn netlist(&self) -> Subcircuit {
        let mut pixel = Subcircuit::new("pixel", &Self::ports());
        let pair = [("w", microns(self.pair.width)), ("l", microns(self.pair.length))];
        let mirror = [("w", microns(self.mirror.width)), ("l", microns(self.mirror.length))];
        let ladder = [("w", microns(self.ladder.width)), ("l", microns(self.ladder.half))];
        pixel.add("xm1", &["mirror", "tap", "tail", "VSS"], NFET, &pair);
        pixel.add("xm2", &["OUT", "OUT", "tail", "VSS"], NFET, &pair);
        pixel.add("xm3", &["mirror", "mirror", "VDD", "VDD"], PFET, &mirror);
        pixel.add("xm4", &["OUT", "mirror", "VDD", "VDD"], PFET, &mirror);
        pixel.add("xq1", &["VSS", "PH", "tail"], PNP, &[]);
        pixel.add("xra", &["LO", "tap", "VSS"], RESISTOR, &ladder);
        pixel.add("xrb", &["tap", "HI", "VSS"], RESISTOR, &ladder);
        pixel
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

    /// Where the ladder strip's origin lies in the tile: its centre head's metal clears the ladder-end line below.
    pub fn ladder_at(strip: &StripLayout) -> Point {
        let line = GuardRing::width();
        let head_floor = strip.head_metal.iter().map(|rect| rect.y0).min().unwrap();
        let strip_y = crate::geometry::snap_up((line + MET1_SPACE.value - head_floor).max(RPM_ENCLOSES_POLY.value));
        Point::new(RPM_ENCLOSES_POLY.value, strip_y)
    }

    /// The drawing half. The tile is [0, width] along the column axis (x).
    pub fn drawing(&self, name: &str) -> Result<Drawing, String> {
        let mut top = Drawing::new(name);
        let pair = self.pair.draw("pair")?;
        let mirror = self.mirror.draw("mirror")?;
        let strip = self.ladder.draw("ladder");
        let pnp = self.pnp.draw("pnp");

        // tile width: the wider of the pair in its thick-oxide margin and the mirror's well
        let pair_span = pair.ring.outer.width() + 2 * HVI_ENCLOSES_DIFF.value;
        let width = pair_span.max(mirror.well.width());
        let centre = width / 2;
        let pair_x = centre - (pair.ring.outer.x0 + pair.ring.outer.x1) / 2;
        let mirror_x = centre - (mirror.well.x0 + mirror.well.x1) / 2;
        let pair_x = crate::geometry::snap_down(pair_x);
        let mirror_x = crate::geometry::snap_down(mirror_x);

        // ladder and pnp band, below the thick oxide
        let line = Rect::new(0, 0, width, GuardRing::width());
        let strip = strip.moved(Self::ladder_at(&strip));
        top.merge(&strip.drawing, Point::new(0, 0))?;
        let poly = strip.poly;
        let heads = &strip.head_metal;

        let tail_x = pair_x + pair.row.columns[1].centre().x;
        let pnp_hole_offset = PTAP_TO_NWELL.value;
        let pnp_ring_local = pnp.well.grow(pnp_hole_offset + GuardRing::width());
        // under the tail column where the ladder leaves room, else just clear of the ladder
        let clear_x = (poly.x1 + POLY_RESISTOR_TO_DIFF.value).max(strip.extent.x1 + IMPLANT_SPACE.value + IMPLANT_ENCLOSES_DIFF.value) - pnp_ring_local.x0;
        let pnp_x = crate::geometry::snap_down(tail_x - pnp.emitter.centre().x).max(crate::geometry::snap_up(clear_x));
        if strip.extent.x1 + RPM_ENCLOSES_POLY.value > width {
            return Err(format!(
                "pixel: the ladder segment ({} um with its marker) is longer than the tile ({} um) that the pair and the mirror set, and the floor plan abuts ladders only inside the tile",
                microns(strip.extent.width()), microns(width)
            ));
        }
        let plus_head = pair.row.heads[0].moved(Point::new(pair_x, 0));
        let tap_x = heads[1].centre().x;
        if tap_x - VIA.value / 2 - MET1_ENCLOSES_VIA.value < plus_head.x0 || tap_x + VIA.value / 2 + MET1_ENCLOSES_VIA.value > plus_head.x1 {
            return Err(format!(
                "pixel: the ladder's centre head at x = {} um is not under the plus gate's head ({} to {} um), where the floor plan drops the tap to the gate (via.4a)",
                microns(tap_x), microns(plus_head.x0), microns(plus_head.x1)
            ));
        }
        if pnp_x + pnp_ring_local.x1 + IMPLANT_ENCLOSES_DIFF.value > width {
            return Err(format!("pixel: the pnp's ring ends at x = {} um, past the tile ({} um)", microns(pnp_x + pnp_ring_local.x1), microns(width)));
        }
        let pnp = pnp.moved(Point::new(pnp_x, -pnp_ring_local.y0));
        top.merge(&pnp.drawing, Point::new(0, 0))?;
        let pnp_ring = GuardRing { kind: RingKind::P, hole: pnp.well.grow(pnp_hole_offset), gap: false }.draw("pnp_ring");
        top.merge(&pnp_ring.drawing, Point::new(0, 0))?;
        let well = pnp.well;

        // pair above the band
        let low_y = (well.y1 + MV_DIFF_TO_LVNWELL.value).max(well.y1 + HVI_TO_LVNWELL.value + HVI_ENCLOSES_DIFF.value)
            .max(poly.y1 + POLY_RESISTOR_TO_DIFF.value)
            .max(pnp_ring.outer.y1 + DIFFTAP_SPACE.value);
        let pair = pair.moved(Point::new(pair_x, crate::geometry::snap_up(low_y - pair.ring.outer.y0)));
        top.merge(&pair.drawing, Point::new(0, 0))?;
        let pair_ring = pair.ring.outer;
        let pair_columns = &pair.row.columns;
        let pair_heads = &pair.row.heads;

        // mirror above the pair
        let mirror_y = pair_ring.y1 + MV_NWELL_DIFF_TO_PTAP.value - mirror.ring.outer.y0;
        let mirror = mirror.moved(Point::new(mirror_x, crate::geometry::snap_up(mirror_y)));
        top.merge(&mirror.drawing, Point::new(0, 0))?;
        let mirror_well = mirror.well;
        let mirror_columns = &mirror.row.columns;
        let mirror_bar = mirror.row.heads[0];
        let mirror_ring = mirror.ring.outer;

        // the pair ring's implant runs to the tile edges, where it joins the next pixel's
        let implant_span = pair_ring.grow(IMPLANT_ENCLOSES_DIFF.value);
        top.add(Layer::Psdm, Rect::new(0, implant_span.y0, pair_ring.x0, implant_span.y1));
        top.add(Layer::Psdm, Rect::new(pair_ring.x1, implant_span.y0, width, implant_span.y1));

        // one p implant from the band to the pair's ring, so no narrow implant gap is left between them
        let band_top = strip.extent.y1.max(pnp_ring.outer.y1 + IMPLANT_ENCLOSES_DIFF.value);
        let band_high = pair_ring.y0 - IMPLANT_ENCLOSES_DIFF.value;
        top.add(Layer::Psdm, Rect::new(0, band_top.min(band_high - IMPLANT_WIDTH.value), width, band_high));
        top.add(Layer::Hvi, Rect::new(0, pair_ring.y0 - HVI_ENCLOSES_DIFF.value, width, mirror_well.y1));

        // supplies
        let pair_bottom = pair.ring.sides[0];
        let vss_strap = crate::contacts::strap(&mut top, pair_bottom).ok_or("pixel: the pair ring holds no mcon")?;
        let vss = Rect::new(0, vss_strap.y0, width, vss_strap.y1);
        top.add(Layer::Met1, vss);
        let pnp_top = pnp_ring.sides[1];
        let pnp_strap = crate::contacts::strap(&mut top, pnp_top).ok_or("pixel: the pnp ring holds no mcon")?;
        top.add(Layer::Met1, Rect::new(pnp_strap.x0, pnp_strap.y0, pnp_strap.x1, vss.y1));
        let mirror_top = mirror.ring.sides[1];
        let vdd_strap = crate::contacts::strap(&mut top, mirror_top).ok_or("pixel: the mirror ring holds no mcon")?;
        let vdd = Rect::new(0, vdd_strap.y0, width, vdd_strap.y1);
        top.add(Layer::Met1, vdd);
        let source = mirror_columns[1];
        top.add(Layer::Met1, Rect::new(source.x0, source.y0, source.x1, vdd.y1));

        // drains: D1 to D3 (mirror node), D2 to D4 (OUT)
        let middle = (pair_ring.y1 + mirror_ring.y0) / 2;
        for (low, high) in [(pair_columns[0], mirror_columns[0]), (pair_columns[2], mirror_columns[2])] {
            top.add(Layer::Met1, Rect::new(low.x0, low.y0, low.x1, middle + low.width() / 2));
            top.add(Layer::Met1, Rect::new(low.x0.min(high.x0), middle - low.width() / 2, low.x1.max(high.x1), middle + low.width() / 2));
            top.add(Layer::Met1, Rect::new(high.x0, middle - high.width() / 2, high.x1, high.y1));
        }
        let minus_head = pair_heads[1];
        top.add(Layer::Met1, Rect::new(minus_head.x0, minus_head.y0, pair_columns[2].x1, minus_head.y1));
        top.add(Layer::Met1, Rect::new(mirror_columns[0].x0, mirror_bar.y0, mirror_bar.x1, mirror_bar.y1));

        // output on metal 2 along the column
        let (_, out_pad) = crate::contacts::via(&mut top, Point::new(pair_columns[2].centre().x, middle));
        let out = Rect::new(0, out_pad.y0, width, out_pad.y1);
        top.add(Layer::Met2, out);

        // tap to the plus gate, tail to the emitter, both on metal 2 across the ground rail
        let tap = heads[1];
        let tap_x = tap.centre().x;
        let (_, tap_low) = crate::contacts::via(&mut top, Point::new(tap_x, tap.centre().y));
        let (_, tap_high) = crate::contacts::via(&mut top, Point::new(tap_x, pair_heads[0].centre().y));
        top.add(Layer::Met2, Rect::new(tap_low.x0, tap_low.y0, tap_low.x1, tap_high.y1));
        let emitter = pnp.emitter_metal;
        let tail_column = pair_columns[1];
        let (_, tail_low) = crate::contacts::via(&mut top, emitter.centre());
        let tail_via_y = tail_column.y0 + (VIA.value + 2 * MET1_ENCLOSES_VIA_ONE_WAY.value) / 2;
        let (_, tail_high) = crate::contacts::via(&mut top, Point::new(tail_column.centre().x, crate::geometry::snap_up(tail_via_y)));
        top.add(Layer::Met2, Rect::new(tail_low.x0, tail_low.y0, tail_low.x1, tail_high.y1));
        top.add(Layer::Met2, Rect::new(tail_low.x0.min(tail_high.x0), tail_high.y0, tail_low.x1.max(tail_high.x1), tail_high.y1));

        // ladder ends to the tile edges
        let lo = Rect::new(0, line.y0, heads[0].x1, line.y1);
        let hi = Rect::new(heads[2].x0, line.y0, width, line.y1);
        top.add(Layer::Met1, lo);
        top.add(Layer::Met1, hi);
        top.add(Layer::Met1, Rect::new(heads[0].x0, line.y0, heads[0].x1, heads[0].y1));
        top.add(Layer::Met1, Rect::new(heads[2].x0, line.y0, heads[2].x1, heads[2].y1));

        // ports
        let edge = GuardRing::width();
        top.label("LO", Layer::Met1, Rect::new(0, lo.y0, edge, lo.y1));
        top.label("HI", Layer::Met1, Rect::new(width - edge, hi.y0, width, hi.y1));
        top.label("OUT", Layer::Met2, Rect::new(0, out.y0, edge, out.y1));
        top.label("PH", Layer::Met1, pnp.base_metal);
        top.label("VDD", Layer::Met1, Rect::new(0, vdd.y0, edge, vdd.y1));
        top.label("VSS", Layer::Met1, Rect::new(0, vss.y0, edge, vss.y1));
        Ok(top)
    }
}
