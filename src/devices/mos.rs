use serde::Deserialize;

use crate::contacts::upright_via;
use crate::drawing::Drawing;
use crate::geometry::{centred_run, snap_down, snap_up, Nm, Point, Rect};
use crate::geometry::{microns, nanometres};
use crate::ring::{hole_around, GuardRing, RingKind};
use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port, Use};
use crate::tech::*;
use crate::cell::{name_number, Generator};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn model(self) -> &'static str {
        match self {
            Polarity::N => NFET,
            Polarity::P => PFET,
        }
    }

    /// The device's part of a library cell's name.
    pub fn device(self) -> &'static str {
        match self {
            Polarity::N => "nfet_g5v0d10v5",
            Polarity::P => "pfet_g5v0d10v5",
        }
    }

    pub fn implant(self) -> Layer {
        match self {
            Polarity::N => Layer::Nsdm,
            Polarity::P => Layer::Psdm,
        }
    }

    /// The polarity that a description's device names (nfet or pfet).
    pub fn from_device(called: &str, device: &str) -> Result<Polarity, String> {
        match device {
            "nfet" => Ok(Polarity::N),
            "pfet" => Ok(Polarity::P),
            _ => Err(format!("{called}: device {device:?} is neither nfet nor pfet")),
        }
    }

    /// The short name in a primitive's cell name.
    pub fn short(self) -> &'static str {
        match self {
            Polarity::N => "nfet",
            Polarity::P => "pfet",
        }
    }

    /// The body port B: the substrate is ground, and the nwell, which holds the whole cell, power.
    pub fn body_port(self) -> Port {
        match self {
            Polarity::N => Port::new("B", Direction::Inout, Use::Ground),
            Polarity::P => Port::new("B", Direction::Inout, Use::Power).of_well(),
        }
    }

    fn licon_to_diff(self) -> Rule {
        match self {
            Polarity::N => POLY_LICON_TO_DIFF,
            Polarity::P => POLY_LICON_TO_PDIFF,
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Top,
    Bottom,
}

/// Gates of one polarity and size in one diffusion, with a source or drain column between each pair.
#[derive(Clone, Debug)]
pub struct MosRow {
    pub polarity: Polarity,
    pub width: Nm,
    pub length: Nm,
    /// The side of each gate's poly contact.
    pub heads: Vec<Side>,
    /// Gates whose heads are joined by one poly bar (they share a net).
    pub joined_heads: bool,
}

/// The span of a head's poly contacts and the local interconnect over them.
pub type HeadCut = (Rect, Rect);

/// The drawn row and the places its wiring starts from.
#[derive(Clone, Debug)]
pub struct MosLayout {
    pub drawing: Drawing,
    pub diffusion: Rect,
    pub gates: Vec<Rect>,
    /// Metal 1 over each source or drain column, left to right.
    pub columns: Vec<Rect>,
    /// Metal 1 over each gate's poly contact row (one shared row when joined).
    pub heads: Vec<Rect>,
    /// Everything of the row but the well: diffusion, poly and implant.
    pub extent: Rect,
    /// The poly contacts and the local interconnect over them, one pair a head.
    pub head_cuts: Vec<HeadCut>,
}

impl MosRow {
    pub fn check(&self, name: &str) -> Result<(), String> {
        let (least_length, most_length, least_width, most_width) = MV_MOS_BINS;
        let model = self.polarity.model();
        if self.length < MV_GATE_LENGTH.value {
            return Err(format!("{name}: L {} um is below {} ({} um)", microns(self.length), MV_GATE_LENGTH.name, microns(MV_GATE_LENGTH.value)));
        }
        if self.width < TRANSISTOR_WIDTH.value {
            return Err(format!("{name}: W {} um is below {} ({} um)", microns(self.width), TRANSISTOR_WIDTH.name, microns(TRANSISTOR_WIDTH.value)));
        }
        if self.length > most_length || self.length < least_length {
            return Err(format!("{name}: L {} um is outside the {model} model bins ({} to {} um)", microns(self.length), microns(least_length), microns(most_length)));
        }
        if self.width > most_width || self.width < least_width {
            return Err(format!("{name}: W {} um is outside the {model} model bins ({} to {} um)", microns(self.width), microns(least_width), microns(most_width)));
        }
        if self.joined_heads && self.heads.windows(2).any(|pair| pair[0] != pair[1]) {
            return Err(format!("{name}: joined gates need their contacts on one side"));
        }
        Ok(())
    }

    /// Refuses `count` gates of this size in one diffusion where the diffusion would pass half the GDS
    /// coordinate range, which leaves the ring and the well room. `what` names the gates in the message.
    pub fn check_reach(&self, name: &str, count: i128, what: &str) -> Result<(), String> {
        let length = 2 * self.end_column_with(DIFF_ENCLOSES_LICON.value) as i128 + count * self.length as i128 + (count - 1) * self.middle_column() as i128;
        if length > GDS_REACH as i128 / 2 {
            return Err(format!("{name}: {count} {what} make a diffusion {length} nm long, past what a GDS cell can hold"));
        }
        Ok(())
    }

    pub fn end_column(&self) -> Nm {
        self.end_column_with(DIFF_ENCLOSES_LICON_ONE_WAY.value)
    }

    fn end_column_with(&self, end: Nm) -> Nm {
        LICON_TO_GATE.value + LICON.value + end
    }

    pub fn middle_column(&self) -> Nm {
        2 * LICON_TO_GATE.value + LICON.value
    }

    pub fn head(&self) -> Nm {
        self.polarity.licon_to_diff().value + LICON.value + POLY_ENCLOSES_LICON_ONE_WAY.value
    }

    pub fn diffusion_length(&self) -> Nm {
        self.diffusion_length_with(DIFF_ENCLOSES_LICON_ONE_WAY.value)
    }

    fn diffusion_length_with(&self, end: Nm) -> Nm {
        let gates = self.heads.len() as Nm;
        2 * self.end_column_with(end) + gates * self.length + (gates - 1) * self.middle_column()
    }

    /// Draws the row with the diffusion's lower left corner at the origin.
    pub fn draw(&self, name: &str) -> Result<MosLayout, String> {
        self.draw_with_ends(name, DIFF_ENCLOSES_LICON_ONE_WAY.value)
    }

    /// Draws the row with the end contacts `end` from the diffusion's ends. The contacts keep licon.5c
    /// across the row, so `end` may be as little as licon.5a.
    pub fn draw_with_ends(&self, name: &str, end: Nm) -> Result<MosLayout, String> {
        let groups = if self.joined_heads { vec![self.heads.len()] } else { vec![1; self.heads.len()] };
        self.draw_in_groups(name, end, &groups)
    }

    /// Draws the row with each run of `groups` gates, left to right, joined by a poly bar of its own.
    pub fn draw_in_groups(&self, name: &str, end: Nm, groups: &[usize]) -> Result<MosLayout, String> {
        if groups.contains(&0) || groups.iter().sum::<usize>() != self.heads.len() {
            return Err(format!("the gate groups {groups:?} do not cover the row's {} gates", self.heads.len()));
        }
        if end < DIFF_ENCLOSES_LICON.value {
            return Err(format!("the end contacts need {} um of diffusion ({})", microns(DIFF_ENCLOSES_LICON.value), DIFF_ENCLOSES_LICON.name));
        }
        if self.heads.is_empty() {
            return Err("a row needs at least one gate".to_string());
        }
        let mut drawing = Drawing::new(name);
        let width = self.width;
        let diffusion = Rect::new(0, 0, self.diffusion_length_with(end), width);
        drawing.add(Layer::Diff, diffusion);
        let implant = diffusion.grow(IMPLANT_ENCLOSES_DIFF.value);
        drawing.add(self.polarity.implant(), implant);

        let gates: Vec<Rect> = (0..self.heads.len() as Nm)
            .map(|index| {
                let x = self.end_column_with(end) + index * (self.length + self.middle_column());
                Rect::new(x, 0, x + self.length, width)
            })
            .collect();

        // source and drain columns
        let mut edges = vec![end];
        edges.extend(gates.iter().map(|gate| gate.x1 + LICON_TO_GATE.value));
        let columns = self.draw_columns(&mut drawing, &edges)?;

        // gates and their contact heads
        let (heads, head_cuts) = self.draw_heads(&mut drawing, &gates, groups)?;

        let extent = drawing.shapes.iter().fold(implant, |total, (_, rect)| total.union(rect));
        Ok(MosLayout { drawing, diffusion, gates, columns, heads, extent, head_cuts })
    }

    /// A contacted source or drain column at each of `edges`, returning the metal 1 over each.
    fn draw_columns(&self, drawing: &mut Drawing, edges: &[Nm]) -> Result<Vec<Rect>, String> {
        let width = self.width;
        let mut columns = Vec::new();
        for &x in edges {
            let rows = centred_run(DIFF_ENCLOSES_LICON_ONE_WAY.value, width - DIFF_ENCLOSES_LICON_ONE_WAY.value, LICON.value, LICON_SPACE.value);
            if rows.is_empty() {
                return Err(format!("W {} um holds no diffusion contact ({})", microns(width), TRANSISTOR_WIDTH.name));
            }
            for y in &rows {
                drawing.add(Layer::Licon, Rect::sized(x, *y, LICON.value, LICON.value));
            }
            let first = rows[0];
            let last = rows[rows.len() - 1] + LICON.value;
            drawing.add(Layer::Li, Rect::new(x, first - LI_ENCLOSES_LICON_ONE_WAY.value, x + LICON.value, last + LI_ENCLOSES_LICON_ONE_WAY.value));
            let metal = crate::contacts::strap(drawing, Rect::new(x, first, x + LICON.value, last))
                .ok_or_else(|| "a source or drain column holds no mcon".to_string())?;
            columns.push(widened(drawing, metal));
        }
        Ok(columns)
    }

    /// The poly of every gate, and a contact head for each run of `groups` gates. Returns the metal 1
    /// over each head and its cuts with their local interconnect.
    fn draw_heads(&self, drawing: &mut Drawing, gates: &[Rect], groups: &[usize]) -> Result<(Vec<Rect>, Vec<HeadCut>), String> {
        let (width, head) = (self.width, self.head());
        let mut heads = Vec::new();
        let mut head_cuts = Vec::new();
        let inset = LICON_TO_GATE.value + MET1_SPACE.value;
        let contact_row = |side: Side| match side {
            Side::Top => Rect::new(0, width + self.polarity.licon_to_diff().value, 0, width + self.polarity.licon_to_diff().value + LICON.value),
            Side::Bottom => Rect::new(0, -self.polarity.licon_to_diff().value - LICON.value, 0, -self.polarity.licon_to_diff().value),
        };
        for (gate, side) in gates.iter().zip(&self.heads) {
            let (low, high) = match side {
                Side::Top => (-POLY_PAST_GATE.value, width + head),
                Side::Bottom => (-head, width + POLY_PAST_GATE.value),
            };
            drawing.add(Layer::Poly, Rect::new(gate.x0, low, gate.x1, high));
        }
        let mut spans: Vec<(Nm, Nm, Side, bool)> = Vec::new();
        let mut first = 0;
        for count in groups {
            let last = first + count - 1;
            let side = self.heads[first];
            if self.heads[first..=last].iter().any(|each| *each != side) {
                return Err("joined gates need their contacts on one side".to_string());
            }
            spans.push((gates[first].x0, gates[last].x1, side, self.joined_heads || *count > 1));
            first = last + 1;
        }
        for (from, to, side, bar) in spans {
            let row = contact_row(side);
            if bar {
                let bar = match side {
                    Side::Top => Rect::new(from, row.y0 - POLY_ENCLOSES_LICON.value, to, width + head),
                    Side::Bottom => Rect::new(from, -head, to, row.y1 + POLY_ENCLOSES_LICON.value),
                };
                drawing.add(Layer::Poly, bar);
            }
            let li = Rect::new(from + inset, row.y0, to - inset, row.y1);
            let mut cuts = centred_run(li.x0 + LI_ENCLOSES_LICON_ONE_WAY.value, li.x1 - LI_ENCLOSES_LICON_ONE_WAY.value, LICON.value, LICON_SPACE.value);
            // a short gate leaves no room inside the inset, so its head holds one contact on the gate's centre
            if cuts.is_empty() {
                if to - from < LICON.value + 2 * POLY_ENCLOSES_LICON.value {
                    return Err(format!("a gate of {} um holds no poly contact ({}, {})", microns(to - from), LICON.name, POLY_ENCLOSES_LICON.name));
                }
                cuts.push(snap_down((from + to - LICON.value) / 2));
            }
            for x in &cuts {
                drawing.add(Layer::Licon, Rect::sized(*x, row.y0, LICON.value, LICON.value));
            }
            let cut_span = Rect::new(cuts[0], row.y0, cuts[cuts.len() - 1] + LICON.value, row.y1);
            drawing.add(Layer::Npc, cut_span.grow(NPC_ENCLOSES_POLY_LICON.value));
            let li = cut_span.grow_xy(LI_ENCLOSES_LICON_ONE_WAY.value, 0);
            drawing.add(Layer::Li, li);
            head_cuts.push((cut_span, li));
            let metal = crate::contacts::strap(drawing, li).ok_or_else(|| format!("a gate head holds no mcon ({})", MCON.name))?;
            heads.push(widened(drawing, metal));
        }
        Ok((heads, head_cuts))
    }
}

/// Metal 1 grown along its length, where it falls short of the least area.
fn widened(drawing: &mut Drawing, metal: Rect) -> Rect {
    if metal.area() >= MET1_AREA.value as i128 {
        return metal;
    }
    let (across, along) = (metal.width().min(metal.height()), metal.width().max(metal.height()));
    let each_end = snap_up(((MET1_AREA.value + across - 1) / across - along + 1) / 2);
    let grown = if metal.width() >= metal.height() { metal.grow_xy(each_end, 0) } else { metal.grow_xy(0, each_end) };
    drawing.add(Layer::Met1, grown);
    grown
}

fn one() -> usize {
    1
}

/// The W and L of a transistor description, in nanometres.
pub fn sizes(called: &str, w: f64, l: f64) -> Result<(Nm, Nm), String> {
    Ok((nanometres(&format!("{called} w"), w)?, nanometres(&format!("{called} l"), l)?))
}

/// Refuses a transistor size off the model bins or the rules, and `count` gates of it in one
/// diffusion where that would be too long for a GDS cell. `what` names the gates in the message.
pub fn check_size(name: &str, polarity: Polarity, width: Nm, length: Nm, count: i128, what: &str) -> Result<(), String> {
    let one = MosRow { polarity, width, length, heads: vec![Side::Top], joined_heads: true };
    one.check(name)?;
    one.check_reach(name, count, what)
}

/// An nfet or pfet table of a description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MosDescription {
    pub name: Option<String>,
    /// Width of each finger.
    pub w: f64,
    pub l: f64,
    #[serde(default = "one")]
    pub fingers: usize,
}

/// The furthest coordinate that a GDS boundary can hold.
const GDS_REACH: Nm = i32::MAX as Nm;

/// A 5 V transistor as a library cell: fingers in one diffusion, its body ring, well and thick-oxide marker.
#[derive(Clone, Debug)]
pub struct MosCell {
    pub name: Option<String>,
    pub polarity: Polarity,
    pub width: Nm,
    pub length: Nm,
    pub fingers: usize,
}

impl MosCell {
    pub fn from_description(polarity: Polarity, description: &MosDescription) -> Result<MosCell, String> {
        let called = description.name.clone().unwrap_or_else(|| polarity.device().to_string());
        if description.fingers == 0 {
            return Err(format!("{called}: fingers is 0, and a transistor needs at least one"));
        }
        let (width, length) = sizes(&called, description.w, description.l)?;
        let cell = MosCell { name: description.name.clone(), polarity, width, length, fingers: description.fingers };
        check_size(&cell.name(), polarity, width, length, cell.fingers as i128, "fingers")?;
        Ok(cell)
    }

    pub fn row(&self) -> MosRow {
        MosRow { polarity: self.polarity, width: self.width, length: self.length, heads: vec![Side::Top; self.fingers], joined_heads: true }
    }
}

/// A pin: the layer and the shape that is labelled.
pub type Pin = (Layer, Rect);

/// Drain columns of one net joined on metal 2 over the diffusion, or the one column. Returns the pin
/// and every metal 1 of the net, which the source bus must clear.
pub fn join_drains(drawing: &mut Drawing, drains: &[Rect]) -> Result<(Pin, Vec<Rect>), String> {
    let mut metal = drains.to_vec();
    match drains {
        [] => Err("a drain net holds no column".to_string()),
        [only] => Ok(((Layer::Met1, *only), metal)),
        _ => {
            let landing = |column: &Rect| Point::new(column.centre().x, column.y0 + VIA.value / 2 + MET1_ENCLOSES_VIA_ONE_WAY.value);
            let pads: Vec<(Rect, Rect)> = drains.iter().map(|column| upright_via(drawing, landing(column))).collect();
            let (first, last) = (pads[0].1, pads[pads.len() - 1].1);
            let strap = Rect::new(first.x0, first.y0, last.x1, first.y1);
            drawing.add(Layer::Met2, strap);
            metal.extend(pads.iter().map(|(lower, _)| *lower));
            Ok(((Layer::Met2, strap), metal))
        }
    }
}

/// Source columns joined on a metal 1 bus below the drains' metal, or the one column.
pub fn join_sources(drawing: &mut Drawing, sources: &[Rect], drain_metal: &[Rect]) -> Result<Pin, String> {
    match sources {
        [] => Err("the source net holds no column".to_string()),
        [only] => Ok((Layer::Met1, *only)),
        _ => {
            let floor = drain_metal.iter().map(|rect| rect.y0).min().unwrap_or(0) - MET1_SPACE.value;
            let bus = Rect::new(sources[0].x0, floor - sources[0].width(), sources[sources.len() - 1].x1, floor);
            drawing.add(Layer::Met1, bus);
            for column in sources {
                drawing.add(Layer::Met1, Rect::new(column.x0, bus.y0, column.x1, column.y1));
            }
            Ok((Layer::Met1, bus))
        }
    }
}

/// Draws the body ring around a wired row, its well for a pfet and the thick oxide over everything.
/// Returns the body's metal 1 strap on the ring's left side, which every other metal 1 of the drawing
/// clears, so no metal may lie left of the row's first column.
pub fn enclose(drawing: &mut Drawing, row: &MosLayout, polarity: Polarity) -> Result<Rect, String> {
    let name = drawing.name.clone();

    // ring hole, clear of the device and of the body strap on its left side
    let (diff_to_tap, contact_to_tap, kind, reach) = match polarity {
        Polarity::N => (MV_NDIFF_TO_MV_PTAP, POLY_LICON_TO_PDIFF, RingKind::P, PTAP_REACH),
        Polarity::P => (DIFFTAP_SPACE, POLY_LICON_TO_DIFF, RingKind::N, NTAP_REACH),
    };
    let mut kept = vec![(row.diffusion, diff_to_tap.value)];
    for (layer, rect) in &drawing.shapes {
        let clearance = match layer {
            Layer::Poly => POLY_TO_TAP,
            Layer::Li => LI_SPACE,
            Layer::Npc => DIFF_LICON_TO_NPC,
            _ => continue,
        };
        kept.push((*rect, clearance.value));
    }
    kept.extend(row.head_cuts.iter().map(|(cuts, _)| (*cuts, contact_to_tap.value)));
    let mut hole = hole_around(kept).ok_or_else(|| "nothing is drawn".to_string())?;
    let strap_clear = MET1_SPACE.value + MET1_ENCLOSES_MCON.value;
    if let Some(left) = drawing.shapes.iter().filter(|(layer, _)| *layer == Layer::Met1).map(|(_, rect)| rect.x0 - strap_clear).min() {
        hole.x0 = hole.x0.min(snap_down(left));
    }

    // every source and drain within reach of the ring's contacts
    let far = hole.grow(-reach.value);
    if !far.is_empty() {
        let mut edges = vec![row.diffusion.x0];
        for gate in &row.gates {
            edges.extend([gate.x0, gate.x1]);
        }
        edges.push(row.diffusion.x1);
        for pair in edges.chunks(2) {
            if Rect::new(pair[0], row.diffusion.y0, pair[1], row.diffusion.y1).overlaps(&far) {
                return Err(format!("a source or drain lies more than {} um from the body ring's contacts ({})", microns(reach.value), reach.name));
            }
        }
    }

    let ring = GuardRing { kind, hole, gap: false }.draw_narrow(&name);
    drawing.merge(&ring.drawing, Point::new(0, 0))?;
    let body = crate::contacts::strap(drawing, ring.sides[2]).ok_or_else(|| "the body ring holds no mcon".to_string())?;

    // thick oxide over the device, its ring and its well
    let bounds = drawing.bounds().ok_or_else(|| "nothing is drawn".to_string())?;
    drawing.add(Layer::Hvi, bounds.union(&ring.outer.grow(HVI_ENCLOSES_DIFF.value)));
    Ok(body)
}

impl Generator for MosCell {
    fn name(&self) -> String {
        let device = self.polarity.device();
        self.name.clone().unwrap_or_else(|| format!("{device}_w{}_l{}_f{}", name_number(self.width), name_number(self.length), self.fingers))
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::signal("D", Direction::Inout),
            Port::signal("G", Direction::Input),
            Port::signal("S", Direction::Inout),
            self.polarity.body_port(),
        ]
    }

    fn netlist(&self) -> Subcircuit {
        let mut netlist = Subcircuit::new(&self.name(), &self.ports());
        let size = [("w", microns(self.width)), ("l", microns(self.length))];
        for finger in 1..=self.fingers {
            netlist.add(&format!("xm{finger}"), &["D", "G", "S", "B"], self.polarity.model(), &size);
        }
        netlist
    }

    fn drawing(&self) -> Result<Drawing, String> {
        let name = self.name();
        let row = self.row().draw_with_ends(&name, DIFF_ENCLOSES_LICON.value)?;
        let mut drawing = row.drawing.clone();

        // drains joined on metal 2 over the diffusion, sources on a metal 1 bus below it
        let sources: Vec<Rect> = row.columns.iter().copied().step_by(2).collect();
        let drains: Vec<Rect> = row.columns.iter().copied().skip(1).step_by(2).collect();
        let (drain_pin, drain_metal) = join_drains(&mut drawing, &drains)?;
        let source_pin = join_sources(&mut drawing, &sources, &drain_metal)?;
        let body = enclose(&mut drawing, &row, self.polarity)?;

        drawing.label("D", drain_pin.0, drain_pin.1);
        drawing.label("G", Layer::Met1, row.heads[0]);
        drawing.label("S", source_pin.0, source_pin.1);
        drawing.label("B", Layer::Met1, body);
        drawing.at_origin()
    }
}
