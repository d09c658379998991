use std::collections::BTreeMap;

use serde::Deserialize;

use crate::netlist::Subcircuit;
use crate::r#abstract::{Port, Run, Use};
use crate::cell::{Built, Generator};
use crate::drawing::{Drawing, Label};
use crate::geometry::{microns, Nm, Point, Rect};
use crate::spacing::{copy_rule, gaps, intersection, spaced, surroundings, Copies, Surroundings, LAYERS};
use crate::tech::*;

/// Copies of one tile abutted along x at a fixed pitch.
#[derive(Clone, Debug)]
pub struct TiledArray {
    pub count: usize,
    pub pitch: Nm,
}

impl TiledArray {
    pub fn draw(&self, name: &str, tile: &Drawing) -> Result<Drawing, String> {
        let mut drawing = Drawing::new(name);
        for index in 0..self.count {
            drawing.place(tile, Point::new(index as Nm * self.pitch, 0))?;
        }
        Ok(drawing)
    }
}

/// How the copies of a table with two cells are laid out.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Pattern {
    /// Copy i, j is the first cell where i + j is even, else the second.
    Checkerboard,
}

/// An array table as a description file gives it: one cell by `cell`, or two by `cells` and a `pattern`.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArrayTable {
    pub name: Option<String>,
    pub cell: Option<String>,
    pub cells: Option<Vec<String>>,
    pub pattern: Option<Pattern>,
    pub columns: usize,
    pub rows: usize,
}

impl ArrayTable {
    /// The cells it is built on, in the order the pattern takes them.
    pub fn inner_names(&self) -> Result<Vec<String>, String> {
        let called = self.name.clone().unwrap_or_else(|| "array".into());
        match (&self.cell, &self.cells, self.pattern) {
            (Some(cell), None, None) => Ok(vec![cell.clone()]),
            (None, Some(cells), Some(Pattern::Checkerboard)) if cells.len() == 2 => Ok(cells.clone()),
            (None, Some(cells), Some(Pattern::Checkerboard)) => Err(format!("{called}: a checkerboard takes two cells, and {} are given", cells.len())),
            (Some(_), Some(_), _) => Err(format!("{called}: an array takes either cell or cells, not both")),
            (Some(_), None, Some(_)) => Err(format!("{called}: a pattern places the cells given by cells, not cell")),
            (None, Some(_), None) => Err(format!("{called}: cells needs a pattern (checkerboard)")),
            (None, None, _) => Err(format!("{called}: an array names its cell by cell, or its cells by cells and a pattern")),
        }
    }
}

/// An inner port whose labelled metal runs from one edge of the cell to the other, so that the
/// copies of one column (a vertical line) or of one row join it by abutment.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Line {
    pub port: String,
    pub layer: Layer,
    /// The whole run, edge to edge.
    pub shape: Rect,
    pub vertical: bool,
}

/// How neighbouring copies meet.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Meeting {
    /// They overlap by one side of their outer ring, which they share.
    Shared,
    /// Their outer rings are joined by tap across the gap.
    Merged,
    /// Every layer that keeps a spacing keeps it between them.
    Apart,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Axis {
    pub pitch: Nm,
    pub meeting: Meeting,
}

/// Copies of a library cell at the least pitch that the rules allow, with implants, wells and markers merged across the tile edges.
///
/// The pitch along each axis comes from the array table (`spacing::copy_rule`). Copies that stand
/// apart keep, layer by layer, the layer's extent in the tile plus its spacing (and 1.07 um between
/// MV n diffusions, for hvntm), and the largest of these is the pitch. The layers that merge (the
/// outer implant, hvi, a power well and the metal fill blocks) are bridged across the gap that is
/// left. Where the outer rings of the copies are on one net (the substrate, or a power well) two
/// closer pitches are tried. Merged rings drop the tap spacing, because the gap between the rings
/// is filled with tap. Shared rings overlap by one side of the ring, which is taken where the two
/// facing sides hold the same taps, li and licons, every other layer keeps its spacing, and the
/// mcons and strap metal of the two copies keep theirs or are joined.
///
/// A port that declares a run is a line, which the copies join by abutment, so it keeps no spacing
/// along its run and becomes one port for each column (NAME0, NAME1 and so on) or each row. Its
/// labels must reach both edges on one layer, and labels that reach them where no run is declared
/// are refused unless every copy shares the port anyway. A checkerboard places two cells of one
/// outline, the same ports, lines and outer ring at one pitch taken over the shapes of both, and
/// never shares their rings.
#[derive(Clone, Debug)]
pub struct ArrayCell {
    pub name: Option<String>,
    pub inner: Built,
    /// A checkerboard's second cell, placed where i + j is odd.
    pub other: Option<Built>,
    pub columns: usize,
    pub rows: usize,
    pub tile: Surroundings,
    pub x: Axis,
    pub y: Axis,
    /// Shapes of the top cell that join neighbouring copies, with copy (0, 0) at the origin.
    pub joins: Vec<(Layer, Rect)>,
    /// Inner ports that every copy shares: the substrate, a well merged across the array, and a
    /// port that runs both ways.
    pub common: Vec<String>,
    /// Inner ports that the copies of a column or a row share.
    pub lines: Vec<Line>,
}

/// The outermost tap ring of a tile: its box, the width of its left and right sides and its taps.
#[derive(Clone, Debug, PartialEq)]
struct OuterRing {
    bounds: Rect,
    left: Nm,
    right: Nm,
    taps: Vec<Rect>,
}

/// Flattened shapes of a tile, the extent of each layer and that of its MV n diffusion.
#[derive(Clone, Debug)]
struct Tile {
    shapes: BTreeMap<Layer, Vec<Rect>>,
    extents: BTreeMap<Layer, Rect>,
    mv_ndiff: Option<Rect>,
}

// the layers of a ring that neighbours may share
const RING_LAYERS: [(Layer, Rule); 5] = [(Layer::Tap, DIFFTAP_SPACE), (Layer::Licon, LICON_SPACE), (Layer::Li, LI_SPACE), (Layer::Mcon, MCON_SPACE), (Layer::Met1, MET1_SPACE)];

fn sorted(mut rects: Vec<Rect>) -> Vec<Rect> {
    rects.sort_by_key(|rect| (rect.x0, rect.y0, rect.x1, rect.y1));
    rects
}

fn bounding(rects: impl IntoIterator<Item = Rect>) -> Option<Rect> {
    rects.into_iter().reduce(|total, rect| total.union(&rect))
}

impl Tile {
    /// The shapes of every drawing, each layer's extent leaving out the lines that run along this axis.
    fn of(drawings: &[&Drawing], thick: bool, along: &[&Line]) -> Tile {
        let flat = |layer: Layer| -> Vec<Rect> { drawings.iter().flat_map(|drawing| drawing.flat(layer)).collect() };
        let mut shapes = BTreeMap::new();
        let mut extents = BTreeMap::new();
        for layer in LAYERS {
            let found = flat(layer);
            // copies join a line by abutment, so it keeps no spacing along its run
            let spaced = found.iter().filter(|rect| !along.iter().any(|line| line.layer == layer && line.shape.contains(rect)));
            if let Some(extent) = bounding(spaced.copied()) {
                extents.insert(layer, extent);
            }
            if !found.is_empty() {
                shapes.insert(layer, found);
            }
        }
        let nsdm = flat(Layer::Nsdm);
        let mv_ndiff = if thick { bounding(flat(Layer::Diff).into_iter().filter(|diff| nsdm.iter().any(|implant| implant.overlaps(diff)))) } else { None };
        Tile { shapes, extents, mv_ndiff }
    }

    fn transposed(&self) -> Tile {
        Tile {
            shapes: self.shapes.iter().map(|(layer, rects)| (*layer, rects.iter().map(Rect::transposed).collect())).collect(),
            extents: self.extents.iter().map(|(layer, rect)| (*layer, rect.transposed())).collect(),
            mv_ndiff: self.mv_ndiff.as_ref().map(Rect::transposed),
        }
    }

    fn layer(&self, layer: Layer) -> &[Rect] {
        self.shapes.get(&layer).map_or(&[], |rects| rects.as_slice())
    }

    /// The tap ring whose left and right sides run the whole height of the tap box.
    fn outer_ring(&self) -> Option<OuterRing> {
        let bounds = *self.extents.get(&Layer::Tap)?;
        let taps = self.layer(Layer::Tap);
        let side = |on_edge: &dyn Fn(&Rect) -> bool| -> Option<Nm> {
            let mut edge: Vec<&Rect> = taps.iter().filter(|rect| on_edge(rect)).collect();
            edge.sort_by_key(|rect| rect.y0);
            let mut reach = bounds.y0;
            for rect in &edge {
                if rect.y0 > reach {
                    return None;
                }
                reach = reach.max(rect.y1);
            }
            (reach >= bounds.y1).then(|| edge.iter().map(|rect| rect.width()).min()).flatten()
        };
        let left = side(&|rect| rect.x0 == bounds.x0)?;
        let right = side(&|rect| rect.x1 == bounds.x1)?;
        let ring = taps.iter().filter(|rect| rect.x0 == bounds.x0 || rect.x1 == bounds.x1 || rect.y0 == bounds.y0 || rect.y1 == bounds.y1).copied().collect();
        Some(OuterRing { bounds, left, right, taps: ring })
    }

    /// The pitch at which copies stand apart: each layer's extent plus the spacing the array table gives it.
    fn apart(&self, surroundings: &Surroundings, skip: &[Layer]) -> Nm {
        let layers = self.extents.iter().filter(|(layer, _)| !skip.contains(layer)).filter_map(|(layer, extent)| match copy_rule(*layer, surroundings) {
            Copies::Space(rule) => Some(extent.width() + rule.value),
            _ => None,
        });
        let hvntm = self.mv_ndiff.map(|extent| extent.width() + MV_NDIFF_SPACE.value);
        layers.chain(hvntm).max().unwrap_or(0)
    }

    /// Whether a copy moved by `offset` keeps the spacings of the ring layers from this one, and the metal that joins their straps.
    fn beside(&self, ring: &[Rect], offset: Point) -> Option<Vec<(Layer, Rect)>> {
        let on_ring = |rect: &Rect, by: Point| ring.iter().any(|tap| gaps(&tap.moved(by), rect) == (0, 0));
        let mut joins = Vec::new();
        for (layer, rule) in RING_LAYERS {
            let space = rule.value;
            let shapes = self.layer(layer);
            for first in shapes {
                for second in shapes.iter().map(|rect| rect.moved(offset)) {
                    let (dx, dy) = gaps(first, &second);
                    if dx >= space || dy >= space || *first == second || spaced(first, &second, space) {
                        continue;
                    }
                    let shared = matches!(layer, Layer::Tap | Layer::Li | Layer::Met1) && on_ring(first, Point::new(0, 0)) && on_ring(&second, offset);
                    if !shared {
                        return None;
                    }
                    // the two rings' taps and li make one frame, so only strap metal can end short
                    if layer != Layer::Met1 || (dx == 0 && dy == 0) {
                        continue;
                    }
                    let across = intersection(first, &second);
                    let bridge = if dy == 0 && across.height() >= MET1_WIDTH.value {
                        Rect::new(first.x1.min(second.x1), across.y0, first.x0.max(second.x0), across.y1)
                    } else if dx == 0 && across.width() >= MET1_WIDTH.value {
                        Rect::new(across.x0, first.y1.min(second.y1), across.x1, first.y0.max(second.y0))
                    } else {
                        return None;
                    };
                    joins.push((layer, bridge));
                }
            }
        }
        Some(joins)
    }

    /// Whether a copy moved by `offset` and this one add no shape to each other's `hole`, beyond what
    /// each holds there already. The ring layers are left to `beside`.
    fn adds_nothing(&self, hole: &Rect, offset: Point) -> bool {
        let theirs = hole.moved(offset);
        self.shapes.iter().filter(|(layer, _)| !RING_LAYERS.iter().any(|(ring, _)| ring == *layer)).all(|(_, shapes)| {
            let covered = |piece: &Rect, by: Point| piece.is_empty() || shapes.iter().any(|rect| rect.moved(by).contains(piece));
            shapes.iter().all(|rect| covered(&intersection(&rect.moved(offset), hole), Point::new(0, 0)) && covered(&intersection(rect, &theirs), offset))
        })
    }

    /// The least pitch along x for `count` copies, and the joins between a copy and the next. Rings
    /// are shared only where `share` allows it.
    fn axis(&self, surroundings: &Surroundings, count: usize, common: &dyn Fn(&OuterRing) -> bool, share: bool) -> (Axis, Vec<(Layer, Rect)>) {
        let apart = Axis { pitch: self.apart(surroundings, &[]), meeting: Meeting::Apart };
        let Some(ring) = self.outer_ring().filter(|ring| common(ring) && surroundings.outer_implant.is_some()) else {
            return (apart, Vec::new());
        };
        let merged = Axis { pitch: self.apart(surroundings, &[Layer::Tap]).max(ring.bounds.width()), meeting: Meeting::Merged };
        if !share || count < 2 || ring.left != ring.right {
            return (merged, Vec::new());
        }

        let pitch = ring.bounds.width() - ring.left;
        let left = Rect::new(ring.bounds.x0, ring.bounds.y0, ring.bounds.x0 + ring.left, ring.bounds.y1);
        let right = Rect::new(ring.bounds.x1 - ring.right, ring.bounds.y0, ring.bounds.x1, ring.bounds.y1);
        let by = Point::new(pitch, 0);
        let clipped = |layer: Layer, strip: &Rect| sorted(self.layer(layer).iter().filter(|rect| rect.overlaps(strip)).map(|rect| intersection(rect, strip)).collect());
        let touching = |layer: Layer, strip: &Rect| sorted(self.layer(layer).iter().filter(|rect| rect.overlaps(strip)).copied().collect());
        let moved = |rects: Vec<Rect>| rects.iter().map(|rect| rect.moved(by)).collect::<Vec<Rect>>();
        let same_sides = moved(clipped(Layer::Tap, &left)) == clipped(Layer::Tap, &right)
            && moved(clipped(Layer::Li, &left)) == clipped(Layer::Li, &right)
            && moved(touching(Layer::Licon, &left)) == touching(Layer::Licon, &right);
        let ring_layers: Vec<Layer> = RING_LAYERS.iter().map(|(layer, _)| *layer).collect();
        let everything = self.extents.values().copied().reduce(|total, rect| total.union(&rect)).unwrap_or(ring.bounds);
        let hole = Rect::new(left.x1, everything.y0, right.x0, everything.y1);
        if !same_sides || self.apart(surroundings, &ring_layers) > pitch || !self.adds_nothing(&hole, by) {
            return (merged, Vec::new());
        }
        match self.beside(&ring.taps, by) {
            Some(joins) => (Axis { pitch, meeting: Meeting::Shared }, joins),
            None => (merged, Vec::new()),
        }
    }
}

/// Strips across the gaps between the copies' extents of one layer, each the length of the array where the other axis is joined too.
fn strips(extent: Rect, x: Axis, y: Axis, columns: usize, rows: usize, bridge: (bool, bool), joined: (bool, bool)) -> Vec<Rect> {
    let mut found = Vec::new();
    let (last_column, last_row) = (columns as Nm - 1, rows as Nm - 1);
    if bridge.0 {
        for column in 0..last_column {
            let (from, to) = (extent.x1 + column * x.pitch, extent.x0 + (column + 1) * x.pitch);
            if joined.1 {
                found.push(Rect::new(from, extent.y0, to, extent.y1 + last_row * y.pitch));
            } else {
                found.extend((0..=last_row).map(|row| Rect::new(from, extent.y0 + row * y.pitch, to, extent.y1 + row * y.pitch)));
            }
        }
    }
    if bridge.1 {
        for row in 0..last_row {
            let (from, to) = (extent.y1 + row * y.pitch, extent.y0 + (row + 1) * y.pitch);
            if joined.0 {
                found.push(Rect::new(extent.x0, from, extent.x1 + last_column * x.pitch, to));
            } else {
                found.extend((0..=last_column).map(|column| Rect::new(extent.x0 + column * x.pitch, from, extent.x1 + column * x.pitch, to)));
            }
        }
    }
    found
}

/// The ports of a cell whose labelled metal runs from edge to edge, pieced together from every
/// label of the port on one layer and of one breadth.
fn runs(cell: &Built, bounds: &Rect) -> Vec<Line> {
    let mut lines: Vec<Line> = Vec::new();
    for port in &cell.ports {
        let labels: Vec<&Label> = cell.drawing.labels.iter().filter(|label| label.text == port.name).collect();
        for vertical in [true, false] {
            let turn = |rect: &Rect| if vertical { *rect } else { rect.transposed() };
            let edges = turn(bounds);
            for label in &labels {
                let breadth = turn(&label.shape);
                let mut pieces: Vec<Rect> = labels.iter().filter(|other| other.layer == label.layer).map(|other| turn(&other.shape)).filter(|piece| piece.x0 == breadth.x0 && piece.x1 == breadth.x1).collect();
                pieces.sort_by_key(|piece| piece.y0);
                let mut reach = edges.y0;
                for piece in &pieces {
                    if piece.y0 > reach {
                        break;
                    }
                    reach = reach.max(piece.y1);
                }
                let line = Line { port: port.name.clone(), layer: label.layer, shape: turn(&Rect::new(breadth.x0, edges.y0, breadth.x1, edges.y1)), vertical };
                if reach >= edges.y1 && !lines.contains(&line) {
                    lines.push(line);
                }
            }
        }
    }
    lines
}

/// Whether a port declares a run along one axis.
fn declares(port: &Port, vertical: bool) -> bool {
    matches!((port.run, vertical), (Some(Run::Both), _) | (Some(Run::Vertical), true) | (Some(Run::Horizontal), false))
}

fn way(vertical: bool) -> &'static str {
    if vertical {
        "from bottom to top"
    } else {
        "from left to right"
    }
}

/// The lines that a cell's ports declare, each found in the labels.
fn lines_of(cell: &Built, bounds: &Rect) -> Result<Vec<Line>, String> {
    let found = runs(cell, bounds);
    for port in &cell.ports {
        for vertical in [true, false] {
            if declares(port, vertical) && !found.iter().any(|line| line.port == port.name && line.vertical == vertical) {
                return Err(format!("{}: the port {} runs {}, and no label of it reaches both edges on one layer", cell.name, port.name, way(vertical)));
            }
        }
    }
    Ok(found.into_iter().filter(|line| cell.ports.iter().any(|port| port.name == line.port && declares(port, line.vertical))).collect())
}

/// Refuses a cell whose labels run from edge to edge where its port declares no run, unless every
/// copy shares that port anyway.
fn check_undeclared(cell: &Built, bounds: &Rect, common: &[String]) -> Result<(), String> {
    for line in runs(cell, bounds) {
        let declared = cell.ports.iter().any(|port| port.name == line.port && declares(port, line.vertical));
        if !declared && !common.contains(&line.port) {
            let layer = line.layer.lef_name().unwrap_or("one layer");
            return Err(format!("{}: the labels of {} run {} on {layer}, and the port declares no such run", cell.name, line.port, way(line.vertical)));
        }
    }
    Ok(())
}

/// A checkerboard's two cells must meet each other as each meets itself.
fn check_pair(called: &str, inner: &Built, other: &Built, tile: &Surroundings, power: bool, bounds: &Rect) -> Result<(), String> {
    let pair = format!("{called}: {} and {}", inner.name, other.name);
    let ring = |cell: &Built| Tile::of(&[&cell.drawing], tile.thick, &[]).outer_ring().map(|ring| (ring.bounds, ring.left, ring.right, sorted(ring.taps)));
    if other.drawing.bounds() != Some(*bounds) {
        return Err(format!("{pair} have different outlines, and a checkerboard takes one pitch"));
    }
    if other.ports != inner.ports {
        return Err(format!("{pair} have different ports"));
    }
    if surroundings(&other.drawing, power) != *tile || ring(other) != ring(inner) {
        return Err(format!("{pair} differ in their outer ring, wells, implants, thick oxide or fill blocks, which neighbouring copies merge"));
    }
    if runs(other, bounds) != runs(inner, bounds) {
        return Err(format!("{pair} have lines that do not meet at their edges"));
    }
    Ok(())
}

/// The pitch along each axis, and the joins of a copy to its neighbours on the right, above and
/// diagonally above.
fn pitches(tile: &Surroundings, along: &Tile, across: &Tile, columns: usize, rows: usize, share: bool) -> (Axis, Axis, [Vec<(Layer, Rect)>; 3]) {
    // the outer ring is one net across the copies where it is the substrate or the power well
    let common = |shapes: &Tile| {
        let psdm = shapes.layer(Layer::Psdm).to_vec();
        move |ring: &OuterRing| tile.power_well || ring.taps.iter().any(|tap| psdm.iter().any(|implant| implant.overlaps(tap)))
    };
    let (x, joins_x) = along.axis(tile, columns, &common(along), share);
    let (mut y, joins_y) = across.axis(tile, rows, &common(across), share);
    let mut joins_y: Vec<(Layer, Rect)> = joins_y.iter().map(|(layer, rect)| (*layer, rect.transposed())).collect();

    // copies that share both ways meet their diagonal neighbours at the corners
    let mut diagonal = Vec::new();
    if let (Meeting::Shared, Meeting::Shared, true, Some(ring), Some(ends)) = (x.meeting, y.meeting, columns > 1 && rows > 1, along.outer_ring(), across.outer_ring()) {
        let hole = Rect::new(ring.bounds.x0 + ring.left, ring.bounds.y0 + ends.left, ring.bounds.x1 - ring.right, ring.bounds.y1 - ends.right);
        let (up, back) = (Point::new(x.pitch, y.pitch), Point::new(-x.pitch, y.pitch));
        let clear = along.adds_nothing(&hole, up) && along.adds_nothing(&hole, back);
        let rising = along.beside(&ring.taps, up).filter(|_| clear);
        let falling = along.beside(&ring.taps, back);
        if let (Some(rising), Some(falling)) = (rising, falling) {
            diagonal.extend(rising);
            diagonal.extend(falling.into_iter().map(|(layer, rect)| (layer, rect.moved(Point::new(x.pitch, 0)))));
        } else {
            y = across.axis(tile, 1, &common(across), share).0;
            joins_y.clear();
        }
    }
    (x, y, [joins_x, joins_y, diagonal])
}

/// The copies at their pitches, and the shapes of the top cell that join them.
struct Grid<'a> {
    called: &'a str,
    tile: &'a Surroundings,
    along: &'a Tile,
    x: Axis,
    y: Axis,
    columns: usize,
    rows: usize,
}

impl Grid<'_> {
    fn strips(&self, extent: Rect, bridge: (bool, bool), joined: (bool, bool)) -> Vec<Rect> {
        strips(extent, self.x, self.y, self.columns, self.rows, bridge, joined)
    }

    /// Every neighbouring pair gets the joins found for one.
    fn repeated(&self, neighbours: &[Vec<(Layer, Rect)>; 3]) -> Vec<(Layer, Rect)> {
        let mut joins = Vec::new();
        let (columns, rows) = (self.columns as Nm, self.rows as Nm);
        for row in 0..rows {
            for column in 0..columns {
                let at = Point::new(column * self.x.pitch, row * self.y.pitch);
                let (right, up) = (column + 1 < columns, row + 1 < rows);
                for (wanted, found) in [right, up, right && up].into_iter().zip(neighbours) {
                    if wanted {
                        joins.extend(found.iter().map(|(layer, rect)| (*layer, rect.moved(at))));
                    }
                }
            }
        }
        joins
    }

    fn gap(&self, extent: &Rect) -> (Nm, Nm) {
        (self.x.pitch - extent.width(), self.y.pitch - extent.height())
    }

    /// Bridges of the layers that merge, and whether the n well is one across the array.
    fn bridge_merged(&self, joins: &mut Vec<(Layer, Rect)>) -> bool {
        let (columns, rows) = (self.columns, self.rows);
        let mut well_joined = self.tile.power_well;
        for (layer, extent) in &self.along.extents {
            let Copies::Merge(limit) = copy_rule(*layer, self.tile) else { continue };
            let (gap_x, gap_y) = self.gap(extent);
            let bridge = |gap: Nm, count: usize| count > 1 && gap > 0 && limit.is_none_or(|rule| gap < rule.value);
            let bridge = (bridge(gap_x, columns), bridge(gap_y, rows));
            let joined = (columns == 1 || gap_x <= 0 || bridge.0, rows == 1 || gap_y <= 0 || bridge.1);
            if *layer == Layer::Nwell {
                well_joined = joined.0 && joined.1;
            }
            joins.extend(self.strips(*extent, bridge, joined).into_iter().map(|rect| (*layer, rect)));
        }
        well_joined
    }

    /// Merged rings are joined by tap, under the implant bridged with the layers that merge.
    fn join_rings(&self, joins: &mut Vec<(Layer, Rect)>) -> Result<(), String> {
        let (Some(ring), Some(implant)) = (self.along.outer_ring(), self.tile.outer_implant) else {
            return Ok(());
        };
        let (x, y, columns, rows) = (self.x, self.y, self.columns, self.rows);
        let (gap_x, gap_y) = self.gap(&ring.bounds);
        let (implant_x, implant_y) = self.gap(&self.along.extents[&implant]);
        let bridge = |axis: Axis, gap: Nm, implant_gap: Nm, count: usize| count > 1 && axis.meeting == Meeting::Merged && gap > 0 && implant_gap < IMPLANT_SPACE.value;
        let bridge = (bridge(x, gap_x, implant_x, columns), bridge(y, gap_y, implant_y, rows));
        let joined = (columns == 1 || x.meeting == Meeting::Shared || bridge.0, rows == 1 || y.meeting == Meeting::Shared || bridge.1);
        for (axis, count, gap, bridged) in [(x, columns, gap_x, bridge.0), (y, rows, gap_y, bridge.1)] {
            if count > 1 && axis.meeting == Meeting::Merged && gap < DIFFTAP_SPACE.value && !bridged {
                return Err(format!("{}: the rings of neighbouring copies stand {} um apart and cannot be joined ({})", self.called, microns(gap), DIFFTAP_SPACE.name));
            }
        }
        joins.extend(self.strips(ring.bounds, bridge, joined).into_iter().map(|rect| (Layer::Tap, rect)));
        Ok(())
    }

    /// Lines are bridged where the copies stand further apart than the cell is long.
    fn bridge_lines(&self, joins: &mut Vec<(Layer, Rect)>, lines: &[Line], bounds: &Rect) {
        let (gap_x, gap_y) = self.gap(bounds);
        for line in lines {
            let bridge = if line.vertical { (false, self.rows > 1 && gap_y > 0) } else { (self.columns > 1 && gap_x > 0, false) };
            joins.extend(self.strips(line.shape, bridge, (false, false)).into_iter().map(|rect| (line.layer, rect)));
        }
    }
}

// the longest side an array is given, half of what a GDS coordinate holds
const LONGEST_SIDE: i128 = i32::MAX as i128 / 2;

fn made_name(columns: usize, rows: usize, inner: &str, other: Option<&str>) -> String {
    match other {
        Some(other) => format!("array_{columns}x{rows}_checker_{inner}_{other}"),
        None => format!("array_{columns}x{rows}_{inner}"),
    }
}

impl ArrayCell {
    /// An array from a description's table, on the cells that its `inner_names` give.
    pub fn from_table(table: &ArrayTable, cells: &[&Built]) -> Result<ArrayCell, String> {
        match cells {
            [inner] => Self::new(table.name.clone(), inner, None, table.columns, table.rows),
            [inner, other] => Self::new(table.name.clone(), inner, Some(other), table.columns, table.rows),
            _ => Err(format!("{}: an array is built on one cell or on two", table.name.as_deref().unwrap_or("array"))),
        }
    }

    /// Copies of `inner`, or a checkerboard of `inner` (where i + j is even) and `other`.
    pub fn new(name: Option<String>, inner: &Built, other: Option<&Built>, columns: usize, rows: usize) -> Result<ArrayCell, String> {
        let called = name.clone().unwrap_or_else(|| made_name(columns, rows, &inner.name, other.map(|cell| cell.name.as_str())));
        if columns == 0 || rows == 0 {
            return Err(format!("{called}: {columns} columns and {rows} rows, and an array needs at least one of each"));
        }
        for cell in [Some(inner), other].into_iter().flatten() {
            if cell.netlist.is_none() {
                return Err(format!("{called}: {} is a test structure, and an array repeats only a library cell", cell.name));
            }
        }
        let bounds = inner.drawing.bounds().ok_or_else(|| format!("{called}: {} has no shapes", inner.name))?;
        let power = inner.ports.iter().any(|port| port.usage == Use::Power);
        let tile = surroundings(&inner.drawing, power);
        let lines = lines_of(inner, &bounds).map_err(|error| format!("{called}: {error}"))?;
        if let Some(other) = other {
            check_pair(&called, inner, other, &tile, power, &bounds)?;
        }

        // pitches
        let drawings: Vec<&Drawing> = [Some(inner), other].into_iter().flatten().map(|cell| &cell.drawing).collect();
        let (vertical, horizontal): (Vec<&Line>, Vec<&Line>) = lines.iter().partition(|line| line.vertical);
        let along = Tile::of(&drawings, tile.thick, &horizontal);
        let across = Tile::of(&drawings, tile.thick, &vertical).transposed();
        // a shared side would have to be checked between the two cells of a checkerboard as well
        let share = other.is_none();
        let (x, y, neighbours) = pitches(&tile, &along, &across, columns, rows, share);
        let reach = |length: Nm, pitch: Nm, count: usize| length as i128 + pitch as i128 * (count as i128 - 1);
        if reach(bounds.width(), x.pitch, columns) > LONGEST_SIDE || reach(bounds.height(), y.pitch, rows) > LONGEST_SIDE {
            return Err(format!("{called}: {columns} by {rows} copies reach past what a GDS cell can hold"));
        }

        // joins
        let grid = Grid { called: &called, tile: &tile, along: &along, x, y, columns, rows };
        let mut joins = grid.repeated(&neighbours);
        let well_joined = grid.bridge_merged(&mut joins);
        grid.join_rings(&mut joins)?;
        grid.bridge_lines(&mut joins, &lines, &bounds);

        // shared ports
        let common: Vec<String> = inner
            .ports
            .iter()
            .filter(|port| port.usage == Use::Ground || (port.usage == Use::Power && port.well && well_joined) || port.run == Some(Run::Both))
            .map(|port| port.name.clone())
            .collect();
        check_undeclared(inner, &bounds, &common).map_err(|error| format!("{called}: {error}"))?;
        let lines = lines.into_iter().filter(|line| !common.contains(&line.port)).collect();
        let cell = ArrayCell { name, inner: inner.clone(), other: other.cloned(), columns, rows, tile, x, y, joins, common, lines };

        let ports = cell.ports();
        if let Some((index, port)) = ports.iter().enumerate().find(|(index, port)| ports[..*index].iter().any(|earlier| earlier.name == port.name)) {
            return Err(format!("{called}: two ports would be named {} (port {index})", port.name));
        }
        Ok(cell)
    }

    /// The cell placed in one column and row.
    pub fn cell_at(&self, column: usize, row: usize) -> &Built {
        match &self.other {
            Some(other) if (column + row) % 2 == 1 => other,
            _ => &self.inner,
        }
    }

    /// The net of an inner port on one copy: the port itself where every copy shares it, NAME{column}
    /// on a vertical line, NAME{row} on a horizontal one and NAME_{column}_{row} otherwise, where
    /// NAME is the port's array name if it has one.
    pub fn net(&self, port: &str, column: usize, row: usize) -> String {
        if self.common.iter().any(|name| name == port) {
            return port.to_string();
        }
        let called = self.inner.ports.iter().find(|each| each.name == port).and_then(|each| each.array_name.as_deref()).unwrap_or(port);
        match self.lines.iter().find(|line| line.port == port) {
            Some(line) if line.vertical => format!("{called}{column}"),
            Some(_) => format!("{called}{row}"),
            None => format!("{called}_{column}_{row}"),
        }
    }
}

impl Generator for ArrayCell {
    fn name(&self) -> String {
        self.name.clone().unwrap_or_else(|| made_name(self.columns, self.rows, &self.inner.name, self.other.as_ref().map(|cell| cell.name.as_str())))
    }

    /// Each inner port in turn: once if every copy shares it, once for each column or row that a
    /// line joins, else once for each copy. A line keeps its run, and every port that is not
    /// shared names the copy it belongs to.
    fn ports(&self) -> Vec<Port> {
        let mut ports = Vec::new();
        for port in &self.inner.ports {
            if self.common.contains(&port.name) {
                ports.push(Port { array_name: None, run: None, copy: None, ..port.clone() });
                continue;
            }
            let copy = |column: usize, row: usize| Port { name: self.net(&port.name, column, row), array_name: None, well: false, ..port.clone() }.of_copy(column, row);
            match self.lines.iter().find(|line| line.port == port.name) {
                Some(line) if line.vertical => ports.extend((0..self.columns).map(|column| copy(column, 0))),
                Some(_) => ports.extend((0..self.rows).map(|row| copy(0, row))),
                None => {
                    for row in 0..self.rows {
                        ports.extend((0..self.columns).map(|column| copy(column, row)));
                    }
                }
            }
        }
        ports
    }

    fn netlist(&self) -> Subcircuit {
        let mut netlist = Subcircuit::new(&self.name(), &self.ports());
        for cell in [Some(&self.inner), self.other.as_ref()].into_iter().flatten() {
            if let Some(inner) = &cell.netlist {
                netlist.adopt(inner);
            }
        }
        for row in 0..self.rows {
            for column in 0..self.columns {
                let Some(inner) = &self.cell_at(column, row).netlist else { continue };
                let nets: Vec<String> = inner.ports.iter().map(|port| self.net(port, column, row)).collect();
                let nets: Vec<&str> = nets.iter().map(String::as_str).collect();
                netlist.add(&format!("x{column}_{row}"), &nets, &inner.name, &[]);
            }
        }
        netlist
    }

    fn drawing(&self) -> Result<Drawing, String> {
        let name = self.name();
        let mut drawing = Drawing::new(&name);
        // a line is labelled once along its whole run, and a port that every copy shares once
        let mut labelled = std::collections::BTreeSet::new();
        for row in 0..self.rows {
            for column in 0..self.columns {
                let tile = &self.cell_at(column, row).drawing;
                let at = Point::new(column as Nm * self.x.pitch, row as Nm * self.y.pitch);
                drawing.place(tile, at)?;
                for label in &tile.labels {
                    let text = self.net(&label.text, column, row);
                    if let Some(line) = self.lines.iter().find(|line| line.port == label.text) {
                        if labelled.insert(text.clone()) {
                            let far = if line.vertical { Point::new(0, (self.rows as Nm - 1) * self.y.pitch) } else { Point::new((self.columns as Nm - 1) * self.x.pitch, 0) };
                            let shape = line.shape.moved(at).union(&line.shape.moved(at + far));
                            drawing.labels.push(Label { text, at: shape.centre(), shape, ..label.clone() });
                        }
                        continue;
                    }
                    if self.common.contains(&label.text) && !labelled.insert(text.clone()) {
                        continue;
                    }
                    drawing.labels.push(Label { text, at: label.at + at, shape: label.shape.moved(at), ..label.clone() });
                }
            }
        }
        for (layer, rect) in &self.joins {
            drawing.add(*layer, *rect);
        }
        drawing.at_origin()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cell(text: &str) -> Built {
        let description: crate::Description = toml::from_str(text).unwrap();
        crate::build(&description).unwrap().remove(0)
    }

    fn receptor() -> Built {
        cell("[[receptor]]\naxis = \"x\"\nwindow = 1.7\n")
    }

    fn port<'a>(cell: &'a mut Built, name: &str) -> &'a mut Port {
        cell.ports.iter_mut().find(|port| port.name == name).unwrap()
    }

    fn label<'a>(cell: &'a mut Built, name: &str) -> &'a mut Label {
        cell.drawing.labels.iter_mut().find(|label| label.text == name).unwrap()
    }

    /// A label of `name` across the whole cell, the other way from its own.
    fn crossing(cell: &Built, name: &str) -> Label {
        let bounds = cell.drawing.bounds().unwrap();
        let own = cell.drawing.labels.iter().find(|label| label.text == name).unwrap();
        let shape = if own.shape.height() == bounds.height() {
            Rect::new(bounds.x0, own.shape.y0, bounds.x1, own.shape.y0 + own.shape.width())
        } else {
            Rect::new(own.shape.x0, bounds.y0, own.shape.x0 + own.shape.height(), bounds.y1)
        };
        Label { shape, at: shape.centre(), ..own.clone() }
    }

    #[test]
    fn array_ports_carry_their_runs_and_copies() {
        let array = ArrayCell::new(None, &receptor(), None, 2, 3).unwrap();
        let ports = array.ports();
        let find = |name: &str| ports.iter().find(|port| port.name == name).unwrap_or_else(|| panic!("no {name}"));
        assert_eq!((find("X1").run, find("X1").copy), (Some(Run::Vertical), Some((1, 0))));
        assert_eq!((find("Y2").run, find("Y2").copy), (Some(Run::Horizontal), Some((0, 2))));
        assert_eq!((find("PH_1_2").run, find("PH_1_2").copy), (None, Some((1, 2))));
        assert_eq!((find("C").run, find("C").copy), (None, None));
        assert_eq!(ports.len(), 2 + 3 + 6 + 1);
    }

    #[test]
    fn declared_run_reaches_both_edges() {
        let mut short = receptor();
        label(&mut short, "X").shape.y1 -= 5;
        let error = ArrayCell::new(None, &short, None, 2, 2).unwrap_err();
        assert!(error.contains("the port X runs from bottom to top") && error.contains("both edges"), "{error}");
        let mut short = receptor();
        label(&mut short, "Y").shape.x0 += 5;
        let error = ArrayCell::new(None, &short, None, 2, 2).unwrap_err();
        assert!(error.contains("the port Y runs from left to right"), "{error}");
    }

    #[test]
    fn declared_run_without_labels_is_refused() {
        let mut bare = receptor();
        bare.drawing.labels.retain(|label| label.text != "X");
        let error = ArrayCell::new(None, &bare, None, 2, 2).unwrap_err();
        assert!(error.contains("the port X runs"), "{error}");
    }

    #[test]
    fn undeclared_run_is_refused_where_it_would_change_the_ports() {
        let mut undeclared = receptor();
        port(&mut undeclared, "X").run = None;
        let error = ArrayCell::new(None, &undeclared, None, 2, 2).unwrap_err();
        assert!(error.contains("the labels of X run from bottom to top on met2") && error.contains("no such run"), "{error}");

        let mut crossed = receptor();
        let extra = crossing(&crossed, "Y");
        crossed.drawing.labels.push(extra);
        let error = ArrayCell::new(None, &crossed, None, 2, 2).unwrap_err();
        assert!(error.contains("the labels of Y run from bottom to top on met3"), "{error}");

        // every copy shares the ground port, so its run changes nothing
        let mut ground = receptor();
        let extra = Label { text: "C".into(), ..crossing(&ground, "X") };
        ground.drawing.labels.push(extra);
        assert_eq!(ArrayCell::new(None, &ground, None, 2, 2).unwrap().ports(), ArrayCell::new(None, &receptor(), None, 2, 2).unwrap().ports());
    }

    #[test]
    fn port_that_runs_both_ways_is_shared() {
        let mut both = receptor();
        port(&mut both, "Y").run = Some(Run::Both);
        let extra = crossing(&both, "Y");
        both.drawing.labels.push(extra);
        let array = ArrayCell::new(None, &both, None, 2, 2).unwrap();
        assert_eq!(array.common, ["Y", "C"]);
        assert_eq!(array.net("Y", 1, 1), "Y");
    }

    #[test]
    fn power_port_is_shared_only_as_the_well() {
        let pfet = cell("[[pfet]]\nw = 1.0\nl = 0.5\n");
        assert_eq!(ArrayCell::new(None, &pfet, None, 2, 2).unwrap().common, ["B"]);
        let mut bare = pfet.clone();
        port(&mut bare, "B").well = false;
        let array = ArrayCell::new(None, &bare, None, 2, 2).unwrap();
        assert!(array.common.is_empty());
        assert!(array.ports().iter().any(|port| port.name == "B_1_1" && !port.well));
    }
}
