use std::collections::BTreeMap;

use serde::Deserialize;

use crate::devices::pnp::{PnpCell, PnpDescription};
use crate::drawing::Drawing;
use crate::geometry::{centred_run, microns, nanometres, snap_down, snap_up, Nm, Point, Rect, GRID};
use crate::netlist::Subcircuit;
use crate::primitives::diff_pair::{PairCell, PairDescription};
use crate::ring::GuardRing;
use crate::primitives::ladder::{LadderCell, LadderDescription};
use crate::primitives::mirror::{MirrorCell, MirrorDescription};
use crate::r#abstract::{Direction, Port, Use};
use crate::spacing::{check_well_taps, extent};
use crate::tech::*;
use crate::{name_number, Generator};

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

/// A library cell's shapes in the tile, with the shape of each port that its labels mark.
#[derive(Clone, Debug)]
pub struct Placed {
    pub drawing: Drawing,
    pub ports: BTreeMap<String, Rect>,
}

impl Placed {
    /// The cell's shapes without its labels, its box at the origin.
    pub fn of(cell: Drawing) -> Result<Placed, String> {
        if !cell.instances.is_empty() {
            return Err(format!("pixel: {} places other cells, and the pixel merges only flat cells", cell.name));
        }
        let bounds = cell.bounds().ok_or_else(|| format!("pixel: {} has no shapes", cell.name))?;
        let ports = cell.labels.iter().map(|label| (label.text.clone(), label.shape)).collect();
        let drawing = Drawing { labels: Vec::new(), ..cell };
        Ok(Placed { drawing, ports }.moved(Point::new(-bounds.x0, -bounds.y0)))
    }

    pub fn moved(&self, by: Point) -> Placed {
        Placed { drawing: self.drawing.moved(by), ports: self.ports.iter().map(|(name, rect)| (name.clone(), rect.moved(by))).collect() }
    }

    /// Mirrored top to bottom inside its own box.
    pub fn flipped(&self) -> Placed {
        let bounds = self.bounds();
        let flip = |rect: &Rect| Rect::new(rect.x0, bounds.y0 + bounds.y1 - rect.y0, rect.x1, bounds.y0 + bounds.y1 - rect.y1);
        let mut drawing = self.drawing.clone();
        drawing.shapes = drawing.shapes.iter().map(|(layer, rect)| (*layer, flip(rect))).collect();
        Placed { drawing, ports: self.ports.iter().map(|(name, rect)| (name.clone(), flip(rect))).collect() }
    }

    pub fn bounds(&self) -> Rect {
        self.drawing.bounds().expect("a placed cell has shapes")
    }

    pub fn port(&self, name: &str) -> Result<Rect, String> {
        self.ports.get(name).copied().ok_or_else(|| format!("pixel: {} labels no port {name}", self.drawing.name))
    }

    pub fn extent(&self, layer: Layer) -> Result<Rect, String> {
        extent(&self.drawing, layer).ok_or_else(|| format!("pixel: {} has no {layer:?}", self.drawing.name))
    }
}

/// The library cells where the tile holds them. The tile is [0, width] along the column axis (x).
#[derive(Clone, Debug)]
pub struct Parts {
    pub width: Nm,
    pub pair: Placed,
    pub mirror: Placed,
    /// Mirrored top to bottom, so that its body strap faces the pair.
    pub ladder: Placed,
    /// The pixel's photoreceptor, beside the ladder; the edge follower has none.
    pub pnp: Option<Placed>,
}

/// The metal 2 landing of a via 1 centred on `at`, as `contacts::via` draws it.
pub fn upper_pad(at: Point) -> Rect {
    Rect::centred(at.x, at.y, VIA.value, VIA.value).grow_xy(MET2_ENCLOSES_VIA.value, MET2_ENCLOSES_VIA_ONE_WAY.value)
}

pub fn snapped(at: Point) -> Point {
    Point::new(snap_down(at.x), snap_down(at.y))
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
        let ladder = Placed::of(self.ladder.drawing()?)?.flipped();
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
        bridges(&mut top, &parts, &[ladder, pnp])?;
        let vss = ground(&mut top, &parts, &[ladder.port("B")?, pnp.port("C")?])?;
        let vdd = supply(&mut top, &parts)?;
        well_taps(&mut top, &parts, vdd)?;
        let (middle, d2) = drains(&mut top, &parts)?;

        // output on metal 2 along the column
        let (_, pad) = crate::contacts::via(&mut top, snapped(Point::new(d2.centre().x, middle)));
        let out = Rect::new(0, pad.y0, width, pad.y1);
        top.add(Layer::Met2, out);

        // tail: the emitter's metal 2 up to a via at the foot of the source column
        let emitter = pnp.port("E")?;
        let from = upper_pad(snapped(emitter.centre()));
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
        let edge = GuardRing::width();
        top.label("LO", Layer::Met1, Rect::new(0, lo.y0, edge, lo.y1));
        top.label("HI", Layer::Met1, Rect::new(width - edge, hi.y0, width, hi.y1));
        top.label("OUT", Layer::Met2, Rect::new(0, out.y0, edge, out.y1));
        top.label("PH", Layer::Met1, pnp.port("B")?);
        top.label("VDD", Layer::Met1, Rect::new(0, vdd.y0, edge, vdd.y1));
        top.label("VSS", Layer::Met1, Rect::new(0, vss.y0, edge, vss.y1));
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

/// The sizes part of a follower's or a pixel's name (pair_w4p8_l12_mirror_w7_l12_ladder_w1p41_l2p25).
pub fn sizes_name(pair: &PairCell, mirror: &MirrorCell, ladder: &LadderCell) -> String {
    let size = |width: Nm, length: Nm| format!("w{}_l{}", name_number(width), name_number(length));
    format!("pair_{}_mirror_{}_ladder_{}", size(pair.width, pair.length), size(mirror.width, mirror.length), size(ladder.width, ladder.length))
}

/// The pair, the mirror and the two-segment ladder of a follower, each a library cell of the given sizes.
pub fn library_cells(pair: &Size, mirror: &Size, ladder: &Size) -> Result<(PairCell, MirrorCell, LadderCell), String> {
    let pair = PairCell::from_description(&PairDescription { name: None, device: "nfet".into(), w: pair.w, l: pair.l, fingers: 1 })?;
    let mirror = MirrorCell::from_description(&MirrorDescription { name: None, device: "pfet".into(), w: mirror.w, l: mirror.l, ratio: 1 })?;
    let ladder = LadderCell::from_description(&LadderDescription { name: None, w: ladder.w, l: ladder.l, segments: 2 })?;
    Ok((pair, mirror, ladder))
}

/// The follower's amplifier: the pair on `tail` with the mirror as its load.
pub fn amplifier_devices(netlist: &mut Subcircuit, pair: &PairCell, mirror: &MirrorCell, tail: &str) {
    let pair = [("w", microns(pair.width)), ("l", microns(pair.length))];
    let mirror = [("w", microns(mirror.width)), ("l", microns(mirror.length))];
    netlist.add("xm1", &["mirror", "tap", tail, "VSS"], NFET, &pair);
    netlist.add("xm2", &["OUT", "OUT", tail, "VSS"], NFET, &pair);
    netlist.add("xm3", &["mirror", "mirror", "VDD", "VDD"], PFET, &mirror);
    netlist.add("xm4", &["OUT", "mirror", "VDD", "VDD"], PFET, &mirror);
}

/// The two ladder halves from LO to HI, with the tap between them.
pub fn ladder_devices(netlist: &mut Subcircuit, ladder: &LadderCell) {
    let ladder = [("w", microns(ladder.width)), ("l", microns(ladder.length))];
    netlist.add("xra", &["LO", "tap", "VSS"], RESISTOR, &ladder);
    netlist.add("xrb", &["tap", "HI", "VSS"], RESISTOR, &ladder);
}

/// Where the pair and the mirror sit across the column axis, with D1 under IN, and the width they take.
pub fn in_line(pair: &Placed, mirror: &Placed) -> Result<(Nm, Nm, Nm), String> {
    let shift = mirror.port("IN")?.x0 - pair.port("D1")?.x0;
    let (pair_x, mirror_x) = (shift.max(0), (-shift).max(0));
    let width = (pair_x + pair.bounds().width()).max(mirror_x + mirror.bounds().width());
    Ok((pair_x, mirror_x, width))
}

/// The pair above the band and the mirror above the pair, at the given offsets along the column axis.
pub fn stacked(pair: Placed, mirror: Placed, ladder: &Placed, pnp: Option<&Placed>, pair_x: Nm, mirror_x: Nm) -> Result<(Placed, Placed), String> {
    // pair above the band: difftap.3 to the band's rings, poly.9 to the ladder, hvi.5 to the pnp's well
    let ladder_ring = ladder.extent(Layer::Tap)?;
    let pair_ring = pair.extent(Layer::Tap)?;
    let pair_margin = pair_ring.y0 - pair.extent(Layer::Hvi)?.y0;
    let mut ring_low = (ladder_ring.y1 + DIFFTAP_SPACE.value).max(ladder.extent(Layer::Poly)?.y1 + POLY_RESISTOR_TO_DIFF.value);
    if let Some(pnp) = pnp {
        let well = pnp.extent(Layer::PnpId)?;
        ring_low = ring_low
            .max(pnp.extent(Layer::Tap)?.y1 + DIFFTAP_SPACE.value)
            .max(well.y1 + MV_DIFF_TO_LVNWELL.value)
            .max(well.y1 + HVI_TO_LVNWELL.value + pair_margin);
    }
    let pair = pair.moved(Point::new(pair_x, snap_up(ring_low - pair_ring.y0)));
    let pair_ring = pair.extent(Layer::Tap)?;

    // mirror above the pair: difftap.20 between the rings, difftap.11 to its well
    let mirror_ring = mirror.extent(Layer::Tap)?;
    let mirror_well = mirror.extent(Layer::Nwell)?;
    let mirror_y = (pair_ring.y1 + MV_NWELL_DIFF_TO_PTAP.value - mirror_ring.y0).max(pair_ring.y1 + PTAP_TO_NWELL.value - mirror_well.y0);
    let mirror = mirror.moved(Point::new(mirror_x, snap_up(mirror_y)));
    Ok((pair, mirror))
}

/// Thick oxide and the mirror's well across the tile, and one p implant over every gap between the
/// band's cells, the pair's ring and the tile edges, because a gap below nsd.2 between two p implants is an error.
pub fn bridges(top: &mut Drawing, parts: &Parts, band: &[&Placed]) -> Result<(), String> {
    let Parts { width, pair, mirror, .. } = parts;
    let width = *width;
    let thick = pair.extent(Layer::Hvi)?.union(&mirror.extent(Layer::Hvi)?);
    top.add(Layer::Hvi, Rect::new(0, thick.y0, width, thick.y1));
    let well = mirror.extent(Layer::Nwell)?;
    top.add(Layer::Nwell, Rect::new(0, well.y0, width, well.y1));

    let pair_implant = pair.extent(Layer::Psdm)?;
    top.add(Layer::Psdm, Rect::new(0, pair_implant.y0, pair_implant.x0, pair_implant.y1));
    top.add(Layer::Psdm, Rect::new(pair_implant.x1, pair_implant.y0, width, pair_implant.y1));
    let implants = band.iter().map(|cell| cell.extent(Layer::Psdm)).collect::<Result<Vec<Rect>, String>>()?;
    let floor = implants.iter().map(|implant| implant.y0).min().ok_or("pixel: the band holds no cell")?;
    let mut edges = vec![0];
    for implant in &implants {
        edges.extend([implant.x0, implant.x1]);
    }
    edges.push(width);
    for pair_of_edges in edges.chunks(2) {
        top.add(Layer::Psdm, Rect::new(pair_of_edges[0], floor, pair_of_edges[1], pair_implant.y0));
    }
    for (implant, cell) in implants.iter().zip(band) {
        let ring = cell.extent(Layer::Tap)?;
        top.add(Layer::Psdm, Rect::new(implant.x0, ring.y1, implant.x1, pair_implant.y0));
    }
    Ok(())
}

/// Ground: a rail on the pair ring's bottom side, joined to the pair's body strap and to each port of the band below it.
pub fn ground(top: &mut Drawing, parts: &Parts, below: &[Rect]) -> Result<Rect, String> {
    let Parts { width, pair, .. } = parts;
    let pair_ring = pair.extent(Layer::Tap)?;
    let corner = GuardRing::narrow_width() + MCON_SPACE.value;
    let bottom = Rect::new(pair_ring.x0 + corner, pair_ring.y0, pair_ring.x1 - corner, pair_ring.y0 + GuardRing::narrow_width());
    let strap = crate::contacts::strap(top, bottom).ok_or("pixel: the pair ring's bottom side holds no mcon")?;
    let vss = Rect::new(0, strap.y0, *width, strap.y1);
    top.add(Layer::Met1, vss);
    let body = pair.port("B")?;
    top.add(Layer::Met1, Rect::new(body.x0, vss.y0, body.x1, body.y1));
    // a port far below the rail joins it on a column as wide as the rail is high, because a joint as wide
    // as the port would be large metal, which met1.3a spaces from the rail's branches beside it
    for below in below {
        let plate = Rect::new(below.x0, below.y0, below.x1, vss.y1);
        if plate.width() < MET1_LARGE.value || plate.height() < MET1_LARGE.value {
            top.add(Layer::Met1, Rect::new(below.x0, below.y0, below.x1, vss.y0));
        } else {
            let column = snap_down(below.centre().x - vss.height() / 2);
            top.add(Layer::Met1, Rect::new(column, below.y0, column + vss.height(), vss.y0));
        }
    }
    let columns = ["D1", "S", "D2"].iter().map(|column| pair.port(column)).collect::<Result<Vec<Rect>, String>>()?;
    if columns.iter().any(|column| column.y0 - MET1_SPACE.value < vss.y1) {
        return Err("pixel: the ground rail on the pair ring's bottom side comes within met1.2 of the pair's columns".into());
    }
    Ok(vss)
}

/// Supply: a rail above the mirror's gate metal, joined to the mirror's body strap and, on metal 2, its source.
pub fn supply(top: &mut Drawing, parts: &Parts) -> Result<Rect, String> {
    let Parts { width, mirror, .. } = parts;
    let body = mirror.port("B")?;
    let gate_top = mirror.drawing.flat(Layer::Met1).iter().filter(|rect| !rect.overlaps(&body)).map(|rect| rect.y1).max().ok_or("pixel: the mirror has no metal 1")?;
    let vdd = Rect::new(0, gate_top + MET1_SPACE.value, *width, mirror.bounds().y1);
    if vdd.height() < VIA.value + 2 * MET1_ENCLOSES_VIA.value {
        return Err(format!("pixel: the supply rail above the mirror's gate is {} um high and holds no via (via.4a)", microns(vdd.height())));
    }
    top.add(Layer::Met1, vdd);
    top.add(Layer::Met1, Rect::new(body.x0, body.y0, body.x1, vdd.y0));
    let source = mirror.port("S")?;
    let (_, low) = crate::contacts::via(top, snapped(Point::new(source.centre().x, source.y1 - VIA.value / 2 - MET1_ENCLOSES_VIA.value)));
    let (_, high) = crate::contacts::via(top, snapped(Point::new(source.centre().x, vdd.centre().y)));
    top.add(Layer::Met2, Rect::new(low.x0, low.y0, high.x1, high.y1));
    Ok(vdd)
}

/// Well taps: n+ taps on VDD across the mirror's well, as tall as the mirror's ring, wherever the ring
/// lies beyond nwell.4's reach of the tile's ends. Each end's taps start at the end and spread toward the
/// ring, no two neighbours more than twice the reach apart.
pub fn well_taps(top: &mut Drawing, parts: &Parts, vdd: Rect) -> Result<(), String> {
    let Parts { width, mirror, .. } = parts;
    let ring = mirror.extent(Layer::Tap)?;
    let size = GuardRing::narrow_width();
    let (edge, reach) = (NWELL_ENCLOSES_MV_NTAP.value, NWELL_TAP_REACH.value);
    let spread = |far: Nm| -> Vec<Nm> {
        if far <= reach {
            return Vec::new();
        }
        let span = far - edge;
        let count = (span + 2 * reach + size - GRID - 1) / (2 * reach + size - GRID);
        (0..count).map(|index| snap_down(index * span / count)).collect()
    };
    let mut places: Vec<Nm> = spread(ring.x0).into_iter().map(|offset| edge + offset).collect();
    places.extend(spread(width - ring.x1).into_iter().map(|offset| width - edge - offset - size));

    for x in places {
        let tap = Rect::new(x, ring.y0, x + size, ring.y1);
        top.add(Layer::Tap, tap);
        top.add(Layer::Li, tap);
        top.add(Layer::Nsdm, tap.grow(IMPLANT_ENCLOSES_DIFF.value));
        let inset = TAP_ENCLOSES_LICON_ONE_WAY.value;
        for at in centred_run(tap.y0 + inset, tap.y1 - inset, LICON.value, LICON_SPACE.value) {
            top.add(Layer::Licon, Rect::sized(x, at, LICON.value, LICON.value));
        }
        let strap = crate::contacts::strap(top, tap).ok_or("pixel: a well tap holds no mcon")?;
        top.add(Layer::Met1, Rect::new(strap.x0, strap.y0, strap.x1, vdd.y1));
    }
    Ok(())
}

/// Drains: D1 up to IN (the mirror node), D2 up to OUT, jogging between the rings where they are not in
/// line, and the minus gate joined to D2. Returns the height of the jogs and D2's column.
pub fn drains(top: &mut Drawing, parts: &Parts) -> Result<(Nm, Rect), String> {
    let Parts { pair, mirror, .. } = parts;
    let pair_ring = pair.extent(Layer::Tap)?;
    let middle = snap_down((pair_ring.y1 + mirror.extent(Layer::Tap)?.y0) / 2);
    let (d1, d2) = (pair.port("D1")?, pair.port("D2")?);
    for (low, high) in [(d1, mirror.port("IN")?), (d2, mirror.port("OUT")?)] {
        let jog = snap_down(middle - low.width() / 2);
        top.add(Layer::Met1, Rect::new(low.x0, low.y0, low.x1, jog + low.width()));
        top.add(Layer::Met1, Rect::new(low.x0.min(high.x0), jog, low.x1.max(high.x1), jog + low.width()));
        top.add(Layer::Met1, Rect::new(high.x0, jog, high.x1, high.y1));
    }
    let minus = pair.port("G2")?;
    top.add(Layer::Met1, Rect::new(minus.x0.min(d2.x0), minus.y0, minus.x1.max(d2.x1), minus.y1));
    Ok((middle, d2))
}

/// A via at the foot of the pair's source column. Returns its metal 2 landing.
pub fn source_foot(top: &mut Drawing, pair: &Placed) -> Result<Rect, String> {
    let source = pair.port("S")?;
    let (_, foot) = crate::contacts::via(top, snapped(Point::new(source.centre().x, source.y0 + VIA.value / 2 + MET1_ENCLOSES_VIA.value)));
    Ok(foot)
}

/// Tap: the ladder's centre head to the plus gate on metal 2, across the ground rail, clear of `others` on metal 2.
pub fn tap(top: &mut Drawing, parts: &Parts, others: &[Rect]) -> Result<(), String> {
    let Parts { pair, ladder, .. } = parts;
    let tap = ladder.port("T1")?;
    let plus = pair.port("G1")?;
    let reach = VIA.value / 2 + MET1_ENCLOSES_VIA_ONE_WAY.value;
    if plus.width() < 2 * reach {
        return Err(format!("pixel: the plus gate's head is {} um long and holds no via (via.5a)", microns(plus.width())));
    }
    let up_x = snap_down(tap.centre().x.clamp(plus.x0 + reach, plus.x1 - reach));
    let (_, low) = crate::contacts::via(top, snapped(tap.centre()));
    let (_, high) = crate::contacts::via(top, snapped(Point::new(up_x, plus.centre().y)));
    let along = Rect::new(low.x0.min(high.x0), low.y0, low.x1.max(high.x1), low.y1);
    let up = Rect::new(high.x0, low.y0, high.x1, high.y1);
    top.add(Layer::Met2, along);
    top.add(Layer::Met2, up);
    if [along, up].iter().any(|wire| others.iter().any(|other| wire.grow(MET2_SPACE.value).overlaps(other))) {
        return Err("pixel: the tap's metal 2 to the plus gate crosses the tail's from the emitter (met2.2)".into());
    }
    Ok(())
}
