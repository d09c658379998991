use serde::Deserialize;

use crate::blocks::floor_plan::{amplifier_devices, degenerated_devices, foot_of, in_line, ladder_devices, library_cells, sizes_name, snapped, source_foot, stacked, tap, via_landing, wire, Parts, Placed, Size, Wired, PIN_LENGTH};
use crate::drawing::{Drawing, Orient};
use crate::geometry::{microns, snap_down, snap_up, Nm, Point, Rect, GRID};
use crate::netlist::Subcircuit;
use crate::primitives::diff_pair::PairCell;
use crate::primitives::ladder::{LadderCell, LadderDescription};
use crate::primitives::mirror::MirrorCell;
use crate::r#abstract::{Direction, Port, Use};
use crate::spacing::check_well_taps;
use crate::tech::*;
use crate::cell::{name_number, Generator};

/// A follower table of a description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FollowerDescription {
    pub name: Option<String>,
    pub pair: Size,
    pub mirror: Size,
    /// Width and the length of each half of the ladder segment.
    pub ladder: Size,
    /// A res_high_po resistor from each pair device's source to the tail.
    pub degeneration: Option<Size>,
}

/// The pixel's follower without its pnp: the pair, the mirror and the ladder segment, with the tail a port.
///
/// The floor plan is the pixel's, with the ladder alone in the band. The pair and the mirror are moved
/// along x until the source column lies right of the tap's via, so the tail drops straight down on
/// metal 2 to a pin at the bottom edge. The output runs on metal 1 between the rings and hops the
/// mirror node on metal 2, and the ladder's ends stop at its outer heads, so that copies in an array
/// are chained by the array and the rest of metal 2 is left free for wires running through the cell.
#[derive(Clone, Debug)]
pub struct Follower {
    pub name: Option<String>,
    pub pair: PairCell,
    pub mirror: MirrorCell,
    pub ladder: LadderCell,
    /// The two source resistors, drawn as a two-segment ladder with its middle head on the tail.
    pub degeneration: Option<LadderCell>,
}

/// The follower's drawing and the places that an array of copies wires to.
#[derive(Clone, Debug)]
pub struct FollowerLayout {
    pub drawing: Drawing,
    /// The pitch at which copies abut along x.
    pub width: Nm,
    pub height: Nm,
    /// The tail on metal 2, from the source's foot to the bottom edge.
    pub tail: Rect,
    /// The ladder's outer heads on metal 1, LO then HI.
    pub heads: [Rect; 2],
    /// Via centres on the outer heads, where the array lands the ladder's links on metal 2.
    pub links: [Point; 2],
    /// Spans of x where metal 2 may run the full height of the cell, with its spacing kept.
    pub lanes: Vec<(Nm, Nm)>,
    /// The lowest metal 2 of the band other than the tail; below it a jog on metal 2 crosses the cell freely.
    pub band_metal: Nm,
    pub out: Rect,
    pub vdd: Rect,
    pub vss: Rect,
    pub ladder_ring: Rect,
    pub mirror_ring: Rect,
}

/// Half the length of a via's metal 1 pad along a head or a wire.
const PAD_HALF: Nm = VIA.value / 2 + MET1_ENCLOSES_VIA_ONE_WAY.value;

impl Follower {
    pub fn from_description(description: &FollowerDescription) -> Result<Follower, String> {
        let (pair, mirror, ladder) = library_cells(&description.pair, &description.mirror, &description.ladder)?;
        let Some(size) = &description.degeneration else {
            return Ok(Follower { name: description.name.clone(), pair, mirror, ladder, degeneration: None });
        };
        let degeneration = LadderCell::from_description(&LadderDescription { name: None, w: size.w, l: size.l, segments: 2 }).map_err(|error| format!("degeneration: {error}"))?;
        let pair = PairCell { split: true, ..pair };
        Ok(Follower { name: description.name.clone(), pair, mirror, ladder, degeneration: Some(degeneration) })
    }

    /// The floor plan: the pixel's, with the ladder alone in the band.
    fn parts(&self) -> Result<Parts, String> {
        if let Some(degeneration) = &self.degeneration {
            return self.degenerated_parts(degeneration).map(|(parts, _)| parts);
        }
        let pair = Placed::of(self.pair.drawing()?)?;
        let mirror = Placed::of(self.mirror.drawing()?)?;
        let ladder = Placed::of(self.ladder.drawing()?)?.turned(Orient::MX);
        let (pair_x, mirror_x, block) = in_line(&pair, &mirror)?;

        // along x: the source column clear of the tap's via, the output's hop clear of the left link, and
        // copies' ladders keeping difftap.3 and rpm.2
        let first = ladder.port("T0")?;
        let left_link = via_landing(snapped(Point::new(first.x0 + PAD_HALF, first.centre().y)));
        let tap_via = via_landing(snapped(ladder.port("T1")?.centre()));
        let source = pair.port("S")?.centre().x + pair_x;
        let node = (pair.port("D1")?.x0 + pair_x).min(mirror.port("IN")?.x0 + mirror_x);
        let hop_reach = MET1_SPACE.value + PAD_HALF + VIA.value / 2 + MET2_ENCLOSES_VIA.value;
        let shift = snap_up((tap_via.x1 + MET2_SPACE.value + MET2_WIDTH.value / 2 - source).max(left_link.x1 + MET2_SPACE.value + hop_reach - node)).max(0);
        let ring = ladder.extent(Layer::Tap)?;
        let band = (ring.width() + DIFFTAP_SPACE.value).max(ladder.extent(Layer::Rpm)?.width() + RPM_SPACE.value).max(ladder.bounds().width());
        let width = snap_up((shift + block).max(band));
        let (pair, mirror) = stacked(pair, mirror, &ladder, None, pair_x + shift, mirror_x + shift)?;
        Ok(Parts { width, pair, mirror, ladder, pnp: None })
    }

    /// The floor plan and the wiring.
    pub fn layout(&self) -> Result<FollowerLayout, String> {
        let parts = self.parts()?;
        let Parts { width, pair, mirror, ladder, .. } = &parts;
        let width = *width;
        let mut top = Drawing::new(&self.name());
        for part in [pair, mirror, ladder] {
            top.merge(&part.drawing, Point::new(0, 0))?;
        }
        let Wired { vss, vdd, middle, d2 } = wire(&mut top, &parts)?;
        let out = output(&mut top, &parts, middle, d2)?;

        let (tail, foot) = match &self.degeneration {
            Some(degeneration) => {
                let (_, routes) = self.degenerated_parts(degeneration)?;
                let wires = routes.draw(&mut top, &parts)?;
                tap(&mut top, &parts, &wires.met2)?;
                (wires.tail, wires.foot)
            }
            None => {
                // tail: straight down from the source's foot to the bottom edge
                let foot = source_foot(&mut top, pair)?;
                let centre = foot.centre().x;
                let tail = Rect::new(centre - MET2_WIDTH.value / 2, 0, centre + MET2_WIDTH.value / 2, foot.y1);
                top.add(Layer::Met2, tail);
                tap(&mut top, &parts, &[tail])?;
                (tail, foot)
            }
        };

        let (heads, links) = link_landings(&mut top, &parts)?;
        let lanes = free_lanes(&top, width, &links);
        let band_metal = top.flat(Layer::Met2).iter().filter(|rect| **rect != tail && **rect != foot).map(|rect| rect.y0).chain(links.map(|at| via_landing(at).y0)).min().unwrap_or(0);
        let height = top.bounds().ok_or("nothing is drawn")?.y1;

        // ports
        top.label("LO", Layer::Met1, heads[0]);
        top.label("HI", Layer::Met1, heads[1]);
        top.label("OUT", Layer::Met1, Rect::new(0, out.y0, PIN_LENGTH, out.y1));
        top.label("TAIL", Layer::Met2, Rect::new(tail.x0, 0, tail.x1, PIN_LENGTH));
        top.label("VDD", Layer::Met1, Rect::new(0, vdd.y0, PIN_LENGTH, vdd.y1));
        top.label("VSS", Layer::Met1, Rect::new(0, vss.y0, PIN_LENGTH, vss.y1));
        check_well_taps(&top)?;

        Ok(FollowerLayout {
            drawing: top,
            width,
            height,
            tail,
            heads,
            links,
            lanes,
            band_metal,
            out,
            vdd,
            vss,
            ladder_ring: ladder.extent(Layer::Tap)?,
            mirror_ring: mirror.extent(Layer::Tap)?,
        })
    }

    pub fn ports() -> Vec<Port> {
        vec![
            Port::signal("LO", Direction::Inout),
            Port::signal("HI", Direction::Inout),
            Port::signal("OUT", Direction::Output),
            Port::signal("TAIL", Direction::Inout),
            Port::new("VDD", Direction::Inout, Use::Power),
            Port::new("VSS", Direction::Inout, Use::Ground),
        ]
    }
}

impl Generator for Follower {
    fn name(&self) -> String {
        let degeneration = self.degeneration.as_ref().map_or(String::new(), |resistor| format!("_degeneration_w{}_l{}", name_number(resistor.width), name_number(resistor.length)));
        self.name.clone().unwrap_or_else(|| format!("follower_{}{degeneration}", sizes_name(&self.pair, &self.mirror, &self.ladder)))
    }

    fn ports(&self) -> Vec<Port> {
        Self::ports()
    }

    fn netlist(&self) -> Subcircuit {
        let mut netlist = Subcircuit::new(&self.name(), &self.ports());
        match &self.degeneration {
            Some(degeneration) => degenerated_devices(&mut netlist, &self.pair, &self.mirror, degeneration),
            None => amplifier_devices(&mut netlist, &self.pair, &self.mirror, "TAIL"),
        }
        ladder_devices(&mut netlist, &self.ladder);
        netlist
    }

    fn drawing(&self) -> Result<Drawing, String> {
        Ok(self.layout()?.drawing)
    }
}

impl Follower {
    /// The floor plan with the source resistors above the ladder, and where its metal 2 runs. The pair
    /// and the mirror move along x until every wire of metal 2 clears the others.
    fn degenerated_parts(&self, degeneration: &LadderCell) -> Result<(Parts, Routes), String> {
        let pair = Placed::of(self.pair.drawing()?)?;
        let mirror = Placed::of(self.mirror.drawing()?)?;
        let signal = Placed::of(self.ladder.drawing()?)?.turned(Orient::MX);
        let resistors = Placed::of(degeneration.drawing()?)?.turned(Orient::MX);
        let ladder = band(&signal, &resistors)?;
        let (pair_x, mirror_x, block) = in_line(&pair, &mirror)?;
        let ring = ladder.extent(Layer::Tap)?;
        let band = (ring.width() + DIFFTAP_SPACE.value).max(ladder.extent(Layer::Rpm)?.width() + RPM_SPACE.value).max(ladder.bounds().width());

        let mut shift = 0;
        let routes = loop {
            let width = snap_up((shift + block).max(band));
            if let Some(routes) = Routes::find(&pair.moved(Point::new(pair_x + shift, 0)), &mirror.moved(Point::new(mirror_x + shift, 0)), &ladder, width)? {
                break routes;
            }
            if shift > band {
                return Err("the sources' wires, the tail and the tap find no places on metal 2 that clear each other (met2.2)".into());
            }
            shift += GRID;
        };
        let (pair, mirror) = stacked(pair, mirror, &ladder, None, pair_x + shift, mirror_x + shift)?;
        Ok((Parts { width: routes.width, pair, mirror, ladder, pnp: None }, routes))
    }
}

/// The band of the degenerated follower: the source resistors above the ladder, their rings difftap.3
/// and their markers rpm.2 apart, one p implant over both, and the rings' facing sides joined on li.
/// The ladder's taps keep their names, the resistors' heads become R0 to R2 and their body strap B.
fn band(signal: &Placed, resistors: &Placed) -> Result<Placed, String> {
    let low = signal.extent(Layer::Tap)?;
    let rise = (low.y1 + DIFFTAP_SPACE.value - resistors.extent(Layer::Tap)?.y0).max(signal.extent(Layer::Rpm)?.y1 + RPM_SPACE.value - resistors.extent(Layer::Rpm)?.y0);
    let resistors = resistors.moved(Point::new(0, snap_up(rise)));
    let high = resistors.extent(Layer::Tap)?;
    let mut drawing = signal.drawing.clone();
    drawing.merge(&resistors.drawing, Point::new(0, 0))?;
    drawing.add(Layer::Psdm, signal.extent(Layer::Psdm)?.union(&resistors.extent(Layer::Psdm)?));
    drawing.add(Layer::Li, Rect::new(low.x0.max(high.x0), low.y1 - LICON.value, low.x1.min(high.x1), high.y0 + LICON.value));

    let mut ports: std::collections::BTreeMap<String, Rect> = signal.ports.iter().filter(|(name, _)| name.starts_with('T')).map(|(name, rect)| (name.clone(), *rect)).collect();
    for index in 0..3 {
        ports.insert(format!("R{index}"), resistors.port(&format!("T{index}"))?);
    }
    ports.insert("B".into(), resistors.port("B")?);
    Ok(Placed { drawing, ports })
}

/// Where the degenerated follower's metal 2 lies along x: each source's drop to its resistor's outer
/// head, and the tail from the middle head to the bottom edge.
#[derive(Clone, Copy, Debug)]
struct Routes {
    ends: [Nm; 2],
    tail: Nm,
    width: Nm,
}

/// The metal 2 that the degenerated follower draws, with the tail and the landing at its top.
struct SourceWires {
    tail: Rect,
    foot: Rect,
    met2: Vec<Rect>,
}

/// Heights that a wire of metal 2 passes, as bits: the ladder, the resistors and the pair with the rails between.
const AT_LADDER: u8 = 1;
const AT_RESISTORS: u8 = 2;
const ABOVE: u8 = 4;
const EVERYWHERE: u8 = AT_LADDER | AT_RESISTORS | ABOVE;

impl Routes {
    /// The places for a pair and a mirror at these offsets, or none where some wire comes within met2.2 of another.
    fn find(pair: &Placed, mirror: &Placed, ladder: &Placed, least_width: Nm) -> Result<Option<Routes>, String> {
        let landing = VIA.value / 2 + MET2_ENCLOSES_VIA.value;
        let wire = MET2_WIDTH.value / 2;
        let span = |x: Nm, half: Nm| (x - half, x + half);
        let sources = [snap_down(pair.port("S1")?.centre().x), snap_down(pair.port("S2")?.centre().x)];

        // links, the output's hop and the tap, as the plain follower draws them, with the cell widened
        // until the right link clears S2's drop
        let (first, last) = (ladder.port("T0")?, ladder.port("T2")?);
        let width = least_width.max(snap_up(sources[1] + 2 * landing + MET2_SPACE.value + PAD_HALF + first.x0));
        let left_link = snap_down(first.x0 + PAD_HALF);
        let right_link = snap_down(last.x1.max(width - first.x0) - PAD_HALF);
        let node = pair.port("D1")?.x0.min(mirror.port("IN")?.x0);
        let hop_reach = MET1_SPACE.value + PAD_HALF + VIA.value / 2 + MET2_ENCLOSES_VIA.value;
        if left_link + landing + MET2_SPACE.value + hop_reach > node {
            return Ok(None);
        }
        let tap = ladder.port("T1")?;
        let plus = pair.port("G1")?;
        let up = snap_down(tap.centre().x.clamp(plus.x0 + PAD_HALF, plus.x1 - PAD_HALF));
        let low = snap_down(tap.centre().x);

        // sources out to the resistors' outer heads, the tail from the middle head between them
        let ends = [snap_down(ladder.port("R0")?.x1 - PAD_HALF), snap_up(ladder.port("R2")?.x0 + PAD_HALF)];
        let across = |index: usize| (sources[index].min(ends[index]) - landing, sources[index].max(ends[index]) + landing);
        let taken = vec![
            (span(left_link, landing), EVERYWHERE, "LO"),
            (span(right_link, landing), EVERYWHERE, "HI"),
            ((low.min(up) - landing, low.max(up) + landing), AT_LADDER, "tap"),
            (span(up, landing), EVERYWHERE, "tap"),
            (span(sources[0], landing), AT_RESISTORS | ABOVE, "S1"),
            (span(sources[1], landing), AT_RESISTORS | ABOVE, "S2"),
            (across(0), AT_RESISTORS, "S1"),
            (across(1), AT_RESISTORS, "S2"),
        ];
        let middle = ladder.port("R1")?;
        let clear = |(from, to): (Nm, Nm), at: u8, net: &str| taken.iter().all(|&((x0, x1), levels, other)| other == net || levels & at == 0 || x1 + MET2_SPACE.value <= from || to + MET2_SPACE.value <= x0);
        if !taken.iter().all(|&(span, levels, net)| clear(span, levels, net)) {
            return Ok(None);
        }
        let mut tail = snap_up(middle.x0 + PAD_HALF);
        while !(clear(span(tail, wire), AT_LADDER, "TAIL") && clear(span(tail, landing), AT_RESISTORS, "TAIL")) {
            tail += GRID;
            if tail > middle.x1 - PAD_HALF {
                return Ok(None);
            }
        }
        Ok(Some(Routes { ends, tail, width }))
    }

    fn draw(&self, top: &mut Drawing, parts: &Parts) -> Result<SourceWires, String> {
        let Parts { pair, ladder, .. } = parts;
        let mut met2 = Vec::new();
        for (index, (source, end)) in [("S1", "R0"), ("S2", "R2")].into_iter().enumerate() {
            let foot = foot_of(top, pair.port(source)?);
            let head = ladder.port(end)?;
            let (_, landing) = crate::contacts::via(top, snapped(Point::new(self.ends[index], head.centre().y)));
            let drop = Rect::new(foot.x0, landing.y0, foot.x1, foot.y1);
            let along = Rect::new(foot.x0.min(landing.x0), landing.y0, foot.x1.max(landing.x1), landing.y1);
            top.add(Layer::Met2, drop);
            top.add(Layer::Met2, along);
            met2.extend([foot, landing, drop, along]);
        }

        // tail: from the middle head straight down to the bottom edge
        let middle = ladder.port("R1")?;
        let (_, foot) = crate::contacts::via(top, snapped(Point::new(self.tail, middle.centre().y)));
        let tail = Rect::new(self.tail - MET2_WIDTH.value / 2, 0, self.tail + MET2_WIDTH.value / 2, foot.y1);
        top.add(Layer::Met2, tail);
        met2.extend([tail, foot]);
        Ok(SourceWires { tail, foot, met2 })
    }
}

/// Output: on metal 1 between the rings, over the mirror node's jog on metal 2.
fn output(top: &mut Drawing, parts: &Parts, middle: Nm, d2: Rect) -> Result<Rect, String> {
    let Parts { width, pair, mirror, .. } = parts;
    let thickness = d2.width();
    let jog = snap_down(middle - thickness / 2);
    let node = pair.port("D1")?.union(&mirror.port("IN")?);
    let level = jog + thickness / 2;
    let (east, west) = (snap_up(node.x1 + MET1_SPACE.value + PAD_HALF), snap_down(node.x0 - MET1_SPACE.value - PAD_HALF));
    if west - PAD_HALF < 0 {
        return Err("the output's hop over the mirror node has no room left of it (met1.2)".into());
    }
    let (_, east_pad) = crate::contacts::via(top, Point::new(east, level));
    let (_, west_pad) = crate::contacts::via(top, Point::new(west, level));
    top.add(Layer::Met2, west_pad.union(&east_pad));
    top.add(Layer::Met1, Rect::new(east, jog, d2.x1.max(*width), jog + thickness));
    let out = Rect::new(0, jog, west, jog + thickness);
    top.add(Layer::Met1, out);
    Ok(out)
}

/// Link landings at the outer ends of the outer heads, the right head drawn out as far from the right
/// edge as the left head lies from the left one, where the pair and the mirror are the wider.
/// Returns the heads and the landings' via centres.
fn link_landings(top: &mut Drawing, parts: &Parts) -> Result<([Rect; 2], [Point; 2]), String> {
    let Parts { width, ladder, .. } = parts;
    let (first, last) = (ladder.port("T0")?, ladder.port("T2")?);
    let heads = [first, Rect::new(last.x0, last.y0, last.x1.max(width - first.x0), last.y1)];
    top.add(Layer::Met1, heads[1]);
    let links = [snapped(Point::new(heads[0].x0 + PAD_HALF, heads[0].centre().y)), snapped(Point::new(heads[1].x1 - PAD_HALF, heads[1].centre().y))];
    if heads.iter().any(|head| head.width() < 2 * PAD_HALF) {
        return Err(format!("the ladder's outer heads are {} um long and hold no via (via.5a)", microns(heads[0].width())));
    }
    for link in links.map(via_landing) {
        let lane = link.grow(MET2_SPACE.value);
        if top.flat(Layer::Met2).iter().any(|rect| rect.x0 < lane.x1 && lane.x0 < rect.x1) {
            return Err("the ladder's link on metal 2 runs into the follower's own metal 2 (met2.2)".into());
        }
    }
    Ok((heads, links))
}

/// Lanes: what metal 2 leaves free from the bottom edge to the top.
fn free_lanes(top: &Drawing, width: Nm, links: &[Point; 2]) -> Vec<(Nm, Nm)> {
    let mut taken: Vec<(Nm, Nm)> = top.flat(Layer::Met2).iter().chain(links.map(via_landing).iter()).map(|rect| (rect.x0 - MET2_SPACE.value, rect.x1 + MET2_SPACE.value)).collect();
    taken.sort();
    let mut lanes = Vec::new();
    let mut reach = 0;
    for (low, high) in taken {
        if low - reach >= MET2_WIDTH.value {
            lanes.push((reach, low));
        }
        reach = reach.max(high);
    }
    if width - reach >= MET2_WIDTH.value {
        lanes.push((reach, width));
    }
    lanes
}
