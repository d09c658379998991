use std::collections::BTreeMap;

use serde::Deserialize;

use crate::drawing::{Drawing, Orient};
use crate::geometry::{centred_run, microns, snap_down, snap_up, Nm, Point, Rect, GRID};
use crate::cell::name_number;
use crate::netlist::Subcircuit;
use crate::primitives::diff_pair::{PairCell, PairDescription};
use crate::ring::GuardRing;
use crate::primitives::ladder::{LadderCell, LadderDescription};
use crate::primitives::mirror::{MirrorCell, MirrorDescription};
use crate::spacing::extent;
use crate::tech::*;

/// How far a port's pin shape reaches along its rail or wire from the cell edge.
pub const PIN_LENGTH: Nm = 290;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Size {
    pub w: f64,
    pub l: f64,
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

    /// Turned by `orient` and moved back so that its box keeps its lower left corner.
    pub fn turned(&self, orient: Orient) -> Placed {
        let mut drawing = self.drawing.clone();
        drawing.shapes = drawing.shapes.iter().map(|(layer, rect)| (*layer, orient.rect(rect))).collect();
        let turned = Placed { drawing, ports: self.ports.iter().map(|(name, rect)| (name.clone(), orient.rect(rect))).collect() };
        let (before, after) = (self.bounds(), turned.bounds());
        turned.moved(Point::new(before.x0 - after.x0, before.y0 - after.y0))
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

impl Parts {
    /// The cells of the band along the bottom edge.
    pub fn band(&self) -> Vec<&Placed> {
        std::iter::once(&self.ladder).chain(self.pnp.as_ref()).collect()
    }
}

/// The rails and the drains, which the pixel and the follower wire alike.
#[derive(Clone, Copy, Debug)]
pub struct Wired {
    pub vss: Rect,
    pub vdd: Rect,
    /// The height of the drains' jogs between the rings.
    pub middle: Nm,
    /// D2's column.
    pub d2: Rect,
}

/// The metal 1 pad of a via centred on `at`, as `contacts::via` draws it.
pub fn via_pad(at: Point) -> Rect {
    Rect::centred(at.x, at.y, VIA.value, VIA.value).grow_xy(MET1_ENCLOSES_VIA_ONE_WAY.value, MET1_ENCLOSES_VIA.value)
}

/// The metal 2 landing of a via centred on `at`, as `contacts::via` draws it.
pub fn via_landing(at: Point) -> Rect {
    Rect::centred(at.x, at.y, VIA.value, VIA.value).grow_xy(MET2_ENCLOSES_VIA.value, MET2_ENCLOSES_VIA_ONE_WAY.value)
}

pub fn snapped(at: Point) -> Point {
    Point::new(snap_down(at.x), snap_down(at.y))
}

/// The sizes part of a follower's or a pixel's name (pair_w4p8_l12_mirror_w7_l12_ladder_w1p41_l2p25).
pub fn sizes_name(pair: &PairCell, mirror: &MirrorCell, ladder: &LadderCell) -> String {
    let size = |width: Nm, length: Nm| format!("w{}_l{}", name_number(width), name_number(length));
    format!("pair_{}_mirror_{}_ladder_{}", size(pair.width, pair.length), size(mirror.width, mirror.length), size(ladder.width, ladder.length))
}

/// The pair, the mirror and the two-segment ladder of a follower, each a library cell of the given sizes.
pub fn library_cells(pair: &Size, mirror: &Size, ladder: &Size) -> Result<(PairCell, MirrorCell, LadderCell), String> {
    let pair = PairCell::from_description(&PairDescription { name: None, device: "nfet".into(), w: pair.w, l: pair.l, fingers: 1, split: false })?;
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

/// The amplifier with each pair device's source on the tail through a resistor of its own.
pub fn degenerated_devices(netlist: &mut Subcircuit, pair: &PairCell, mirror: &MirrorCell, resistor: &LadderCell) {
    let pair = [("w", microns(pair.width)), ("l", microns(pair.length))];
    let mirror = [("w", microns(mirror.width)), ("l", microns(mirror.length))];
    let resistor = [("w", microns(resistor.width)), ("l", microns(resistor.length))];
    netlist.add("xm1", &["mirror", "tap", "s1", "VSS"], NFET, &pair);
    netlist.add("xm2", &["OUT", "OUT", "s2", "VSS"], NFET, &pair);
    netlist.add("xr1", &["s1", "TAIL", "VSS"], RESISTOR, &resistor);
    netlist.add("xr2", &["s2", "TAIL", "VSS"], RESISTOR, &resistor);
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
    // pair above the band: its thick oxide difftap.23 from the band's thin rings, poly.9 to the ladder,
    // hvi.5 to the pnp's well
    let ladder_ring = ladder.extent(Layer::Tap)?;
    let pair_ring = pair.extent(Layer::Tap)?;
    let pair_margin = pair_ring.y0 - pair.extent(Layer::Hvi)?.y0;
    let mut ring_low = (ladder_ring.y1 + HVI_TO_THIN_DIFFTAP.value + pair_margin).max(ladder.extent(Layer::Poly)?.y1 + POLY_RESISTOR_TO_DIFF.value);
    if let Some(pnp) = pnp {
        let well = pnp.extent(Layer::PnpId)?;
        ring_low = ring_low
            .max(pnp.extent(Layer::Tap)?.y1 + HVI_TO_THIN_DIFFTAP.value + pair_margin)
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

/// The shapes that bridge the merged cells, the ground and supply rails, the well taps and the drains.
/// The ground rail takes the ladder's body strap and the pnp's collector from below.
pub fn wire(top: &mut Drawing, parts: &Parts) -> Result<Wired, String> {
    bridges(top, parts, &parts.band())?;
    let mut below = vec![parts.ladder.port("B")?];
    if let Some(pnp) = &parts.pnp {
        below.push(pnp.port("C")?);
    }
    let vss = ground(top, parts, &below)?;
    let vdd = supply(top, parts)?;
    well_taps(top, parts, vdd)?;
    let (middle, d2) = drains(top, parts)?;
    Ok(Wired { vss, vdd, middle, d2 })
}

/// Thick oxide and the mirror's well across the tile, and one p implant over every gap between the
/// band's cells, the pair's ring and the tile edges, because a gap below nsd.2 between two p implants is an error.
fn bridges(top: &mut Drawing, parts: &Parts, band: &[&Placed]) -> Result<(), String> {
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
fn ground(top: &mut Drawing, parts: &Parts, below: &[Rect]) -> Result<Rect, String> {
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
    let columns: Vec<Rect> = ["D1", "S", "S1", "S2", "D2"].iter().filter_map(|column| pair.ports.get(*column).copied()).collect();
    if columns.iter().any(|column| column.y0 - MET1_SPACE.value < vss.y1) {
        return Err("pixel: the ground rail on the pair ring's bottom side comes within met1.2 of the pair's columns".into());
    }
    Ok(vss)
}

/// Supply: a rail above the mirror's gate metal, joined to the mirror's body strap and, on metal 2, its source.
fn supply(top: &mut Drawing, parts: &Parts) -> Result<Rect, String> {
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
fn well_taps(top: &mut Drawing, parts: &Parts, vdd: Rect) -> Result<(), String> {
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
fn drains(top: &mut Drawing, parts: &Parts) -> Result<(Nm, Rect), String> {
    let Parts { pair, mirror, .. } = parts;
    let pair_ring = pair.extent(Layer::Tap)?;
    let middle = snap_down((pair_ring.y1 + mirror.extent(Layer::Tap)?.y0) / 2);
    let (d1, d2) = (pair.port("D1")?, pair.port("D2")?);
    let plus = pair.port("G1")?;
    for (low, high) in [(d1, mirror.port("IN")?), (d2, mirror.port("OUT")?)] {
        let jog = snap_down(middle - low.width() / 2);
        if low == d1 && plus.grow(MET1_SPACE.value).overlaps(&Rect::new(low.x0, low.y0, low.x1, jog)) {
            return Err("pixel: D1's run up to the mirror passes within met1.2 of the plus gate's head".into());
        }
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
    Ok(foot_of(top, pair.port("S")?))
}

/// A via at the foot of a metal 1 column. Returns its metal 2 landing.
pub fn foot_of(top: &mut Drawing, column: Rect) -> Rect {
    let (_, foot) = crate::contacts::via(top, snapped(Point::new(column.centre().x, column.y0 + VIA.value / 2 + MET1_ENCLOSES_VIA.value)));
    foot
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::blocks::edge_array::{EdgeArray, EdgeArrayDescription};
    use crate::blocks::follower::{Follower, FollowerDescription};
    use crate::blocks::pixel::{Pixel, PixelDescription};
    use crate::r#abstract::Use;
    use crate::spacing::surroundings;
    use crate::cell::Generator;

    const LOW: Rect = Rect { x0: 0, y0: 0, x1: 100, y1: 50 };
    const HIGH: Rect = Rect { x0: 20, y0: 200, x1: 40, y1: 300 };

    fn placed() -> Placed {
        let mut cell = Drawing::new("cell");
        cell.add(Layer::Met1, LOW);
        cell.add(Layer::Met1, HIGH);
        cell.label("A", Layer::Met1, HIGH);
        Placed::of(cell).unwrap()
    }

    #[test]
    fn mirrored_top_to_bottom_inside_its_box() {
        let turned = placed().turned(Orient::MX);
        let shapes: Vec<Rect> = turned.drawing.shapes.iter().map(|(_, rect)| *rect).collect();
        assert_eq!(shapes, [Rect::new(0, 250, 100, 300), Rect::new(20, 0, 40, 100)]);
        assert_eq!(turned.port("A").unwrap(), Rect::new(20, 0, 40, 100));
        assert_eq!(turned.turned(Orient::MX).drawing, placed().drawing);
    }

    #[test]
    fn turned_keeps_the_corner_of_a_moved_box() {
        let moved = placed().moved(Point::new(700, -45));
        let turned = moved.turned(Orient::MX);
        assert_eq!(turned.bounds(), moved.bounds());
        assert_eq!(turned.port("A").unwrap(), Rect::new(720, -45, 740, 55));
        assert_eq!(moved.turned(Orient::R0).drawing, moved.drawing);
    }

    fn sizes(pair: (f64, f64), mirror: (f64, f64)) -> String {
        format!("pair = {{ w = {}, l = {} }}\nmirror = {{ w = {}, l = {} }}\nladder = {{ w = 1.41, l = 2.25 }}\n", pair.0, pair.1, mirror.0, mirror.1)
    }

    fn power_well_declared(cell: &dyn Generator) {
        let drawing = cell.drawing().unwrap();
        let supply = cell.ports().into_iter().find(|port| port.usage == Use::Power).unwrap();
        assert_eq!(supply.well, surroundings(&drawing, true).power_well, "{}", cell.name());
    }

    #[test]
    fn blocks_declare_the_well_of_their_supply_as_drawn() {
        for (pair, mirror) in [((4.8, 12.0), (7.0, 12.0)), ((18.3, 3.0), (28.0, 3.0))] {
            let text = sizes(pair, mirror);
            let pixel: PixelDescription = toml::from_str(&format!("sizing = \"test\"\nlight_window = 0.3\n{text}")).unwrap();
            power_well_declared(&Pixel::from_description(&pixel).unwrap());
            let follower: FollowerDescription = toml::from_str(&text).unwrap();
            power_well_declared(&Follower::from_description(&follower).unwrap());
            let array: EdgeArrayDescription = toml::from_str(&format!("followers = 4\nrows = 2\n{text}")).unwrap();
            power_well_declared(&EdgeArray::from_description(&array).unwrap());
        }
    }
}
