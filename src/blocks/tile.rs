use std::collections::HashMap;

use serde::Deserialize;

use crate::contacts::via2;
use crate::drawing::{Drawing, Label, Orient};
use crate::geometry::{microns, snap_down, Nm, Point, Rect};
use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port, Run, Use};
use crate::spacing::{self, spaced};
use crate::tech::*;
use crate::cell::{Built, Generator};

/// A tile table of a description: the receptor array and the edge array that serves each axis, by name.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TileDescription {
    pub name: Option<String>,
    pub receptors: String,
    pub edge: String,
}

/// The receptor array with an edge array along two of its sides.
///
/// The receptor array's ports say what the tile joins: line X(i) is the port that runs from bottom
/// to top and names column i, line Y(j) the one that runs from left to right and names row j, and
/// every port that names one receptor becomes a port of the tile.
///
/// The x edge array lies below the receptors, mirrored so that its tail pins face up, and the y edge
/// array lies to their left, turned by a quarter so that its tail pins face right. Each is centred
/// on the lines it serves, and a fan on metal 2 joins tail i to line X(i) or Y(j). A fan wire runs
/// up from its pin, across at its own level and up to its line, and wires that head the same way
/// and overlap take levels in order, so no two of them cross. The y fan steps up to metal 3 just
/// short of the receptors, where the Y lines run. Where a cell holds wide metal along the edge that a
/// fan meets, a fill block less the metal in it included, the fan keeps further from that edge to hold
/// met2.3b, and a tile whose fans still come closer to wide metal than met2.3b, or met3.3d on metal 3,
/// allows is refused. The two edge arrays meet at the corner between
/// them, where their supply straps are joined on metal 2 by the first route that keeps met2.2 from
/// each other and from all the metal 2 drawn before them, the fans' included.
#[derive(Clone, Debug)]
pub struct TileCell {
    pub name: Option<String>,
    pub receptors: Built,
    pub edge: Built,
    pub lines: usize,
}

/// A cell placed in the tile: its turn and where its origin lands.
#[derive(Clone, Copy, Debug)]
struct Placing {
    orient: Orient,
    at: Point,
}

impl Placing {
    fn rect(&self, rect: &Rect) -> Rect {
        self.orient.rect(rect).moved(self.at)
    }

    fn point(&self, point: Point) -> Point {
        self.orient.point(point) + self.at
    }

    fn place(&self, top: &mut Drawing, child: &Drawing) -> Result<(), String> {
        top.place_turned(child, self.at, self.orient)
    }
}

/// One fan: wires from pins at the bottom (y = 0) to lines at the top, in a frame of its own.
#[derive(Clone, Debug)]
struct Fan {
    /// Centres of each pin and of its line, along x.
    wires: Vec<(Nm, Nm)>,
    levels: Vec<usize>,
}

impl Fan {
    fn new(wires: Vec<(Nm, Nm)>) -> Fan {
        let span = |(pin, line): (Nm, Nm)| (pin.min(line) - MET2_WIDTH.value / 2 - MET2_SPACE.value, pin.max(line) + MET2_WIDTH.value / 2 + MET2_SPACE.value);
        let overlap = |a: (Nm, Nm), b: (Nm, Nm)| {
            let (a, b) = (span(a), span(b));
            a.0 < b.1 && b.0 < a.1
        };
        let rightward = |wire: (Nm, Nm)| wire.1 >= wire.0;
        let count = wires.len();
        let mut levels = vec![0usize; count];
        // rightward wires: one that starts under another's run passes below it
        for first in (0..count).rev() {
            if !rightward(wires[first]) {
                continue;
            }
            for second in first + 1..count {
                if rightward(wires[second]) && overlap(wires[first], wires[second]) {
                    levels[first] = levels[first].max(levels[second] + 1);
                }
            }
        }
        // leftward wires, the same from the other end
        for second in 0..count {
            if rightward(wires[second]) {
                continue;
            }
            for first in 0..second {
                if !rightward(wires[first]) && overlap(wires[first], wires[second]) {
                    levels[second] = levels[second].max(levels[first] + 1);
                }
            }
        }
        Fan { wires, levels }
    }

    fn depth(&self) -> usize {
        self.levels.iter().max().map_or(0, |level| level + 1)
    }

    /// The metal of each wire, for a fan `height` high whose levels start `base` above the pins
    /// and whose wires stop `short` below the lines.
    fn wires(&self, height: Nm, base: Nm, short: Nm) -> Vec<Vec<Rect>> {
        let half = MET2_WIDTH.value / 2;
        self.wires
            .iter()
            .zip(&self.levels)
            .map(|((pin, line), level)| {
                let across = base + half + *level as Nm * (MET2_WIDTH.value + MET2_SPACE.value);
                if pin == line {
                    return vec![Rect::new(pin - half, 0, pin + half, height - short)];
                }
                vec![
                    Rect::new(pin - half, 0, pin + half, across + half),
                    Rect::new(pin.min(line) - half, across - half, pin.max(line) + half, across + half),
                    Rect::new(line - half, across - half, line + half, height - short),
                ]
            })
            .collect()
    }

    /// The least height that holds the levels, `base` below the first and `top` above the last.
    fn least_height(&self, base: Nm, top: Nm) -> Nm {
        let depth = self.depth() as Nm;
        base + depth * MET2_WIDTH.value + (depth - 1).max(0) * MET2_SPACE.value + top
    }
}

/// The spacing rules of one metal layer, and the fill block that Magic reads on it.
#[derive(Clone, Copy, Debug)]
struct Metal {
    layer: Layer,
    block: Layer,
    space: Rule,
    wide: Rule,
    wide_space: Rule,
}

impl Metal {
    /// How far around a piece wide metal is looked for.
    fn reach(&self) -> Nm {
        self.wide_space.value + 2 * self.wide.value
    }
}

const METAL2: Metal = Metal { layer: Layer::Met2, block: Layer::FillObsM2, space: MET2_SPACE, wide: MET2_WIDE, wide_space: MET2_WIDE_SPACE };
const METAL3: Metal = Metal { layer: Layer::Met3, block: Layer::FillObsM3, space: MET3_SPACE, wide: MET3_WIDE, wide_space: MET3_WIDE_SPACE };

/// A region cut into the cells of the grid that its shapes' edges draw, row by row.
struct Cells {
    xs: Vec<Nm>,
    ys: Vec<Nm>,
    filled: Vec<bool>,
}

impl Cells {
    /// What `shapes` cover and `holes` do not, within `window`, which must not be empty.
    fn new(shapes: &[Rect], holes: &[Rect], window: &Rect) -> Cells {
        let clip = |rects: &[Rect]| -> Vec<Rect> { rects.iter().map(|rect| spacing::intersection(rect, window)).filter(|rect| !rect.is_empty()).collect() };
        let (shapes, holes) = (clip(shapes), clip(holes));
        let mut xs = vec![window.x0, window.x1];
        let mut ys = vec![window.y0, window.y1];
        for rect in shapes.iter().chain(&holes) {
            xs.extend([rect.x0, rect.x1]);
            ys.extend([rect.y0, rect.y1]);
        }
        for values in [&mut xs, &mut ys] {
            values.sort_unstable();
            values.dedup();
        }

        // cover counts by a difference table summed both ways
        let stride = xs.len();
        let count = |rects: &[Rect]| {
            let index = |values: &[Nm], value: Nm| values.binary_search(&value).expect("every edge is on the grid");
            let mut counts = vec![0i32; stride * ys.len()];
            for rect in rects {
                let (left, right) = (index(&xs, rect.x0), index(&xs, rect.x1));
                let (bottom, top) = (index(&ys, rect.y0), index(&ys, rect.y1));
                counts[bottom * stride + left] += 1;
                counts[bottom * stride + right] -= 1;
                counts[top * stride + left] -= 1;
                counts[top * stride + right] += 1;
            }
            for row in 0..ys.len() {
                for column in 0..stride {
                    let below = if row > 0 { counts[(row - 1) * stride + column] } else { 0 };
                    let left = if column > 0 { counts[row * stride + column - 1] } else { 0 };
                    let corner = if row > 0 && column > 0 { counts[(row - 1) * stride + column - 1] } else { 0 };
                    counts[row * stride + column] += below + left - corner;
                }
            }
            counts
        };
        let (covered, cut) = (count(&shapes), count(&holes));
        let mut filled = Vec::with_capacity((stride - 1) * (ys.len() - 1));
        for row in 0..ys.len() - 1 {
            for column in 0..stride - 1 {
                filled.push(covered[row * stride + column] > 0 && cut[row * stride + column] == 0);
            }
        }
        Cells { xs, ys, filled }
    }

    /// The union of every rectangle in the region that is wider than `width` both ways.
    fn wide(&self, width: Nm) -> Vec<Rect> {
        let (columns, rows) = (self.xs.len() - 1, self.ys.len() - 1);

        // each row's stretches along x where a piece wider than `width` can start
        let starts: Vec<Vec<(Nm, Nm)>> = (0..rows)
            .map(|row| {
                let mut stretches = Vec::new();
                let mut column = 0;
                while column < columns {
                    if !self.filled[row * columns + column] {
                        column += 1;
                        continue;
                    }
                    let first = column;
                    while column < columns && self.filled[row * columns + column] {
                        column += 1;
                    }
                    let (left, right) = (self.xs[first], self.xs[column]);
                    if right - left > width {
                        stretches.push((left, right - width));
                    }
                }
                stretches
            })
            .collect();

        // columns between the stretches' ends, each with its runs of rows taller than `width`
        let mut edges: Vec<Nm> = starts.iter().flatten().flat_map(|(left, right)| [*left, *right]).collect();
        edges.sort_unstable();
        edges.dedup();
        let mut parts: Vec<Rect> = Vec::new();
        let mut open: HashMap<(Nm, Nm), usize> = HashMap::new();
        for pair in edges.windows(2) {
            let (left, right) = (pair[0], pair[1]);
            let inside: Vec<bool> = starts.iter().map(|stretches| stretches.iter().any(|(from, to)| *from <= left && right <= *to)).collect();
            let mut row = 0;
            while row < rows {
                if !inside[row] {
                    row += 1;
                    continue;
                }
                let first = row;
                while row < rows && inside[row] {
                    row += 1;
                }
                let (bottom, top) = (self.ys[first], self.ys[row]);
                if top - bottom <= width {
                    continue;
                }
                match open.get(&(bottom, top)) {
                    Some(&index) if parts[index].x1 == left + width => parts[index].x1 = right + width,
                    _ => {
                        open.insert((bottom, top), parts.len());
                        parts.push(Rect::new(left, bottom, right + width, top));
                    }
                }
            }
        }
        parts
    }
}

/// The wide metal within `window`: where `metal`, or `blocks` less the metal, holds a rectangle wider
/// than `width` both ways. Magic reads a fill block as its own layer less the drawn metal.
fn wide_parts(metal: &[Rect], blocks: &[Rect], window: &Rect, width: Nm) -> Result<Vec<Rect>, String> {
    if window.is_empty() {
        return Err(format!("no wide metal can be looked for in the empty window {window:?}"));
    }
    let mut parts = Cells::new(metal, &[], window).wide(width);
    parts.extend(Cells::new(blocks, metal, window).wide(width));
    Ok(parts)
}

/// How far fan metal must keep below the bottom edge of a cell's `metal` and `blocks`: the layer's
/// spacing, or its wide spacing less the depth of the nearest wide metal above that edge.
fn clearance(metal_shapes: &[Rect], blocks: &[Rect], bounds: &Rect, metal: &Metal) -> Result<Nm, String> {
    let band = Rect::new(bounds.x0, bounds.y0, bounds.x1, bounds.y0 + metal.reach());
    let wide = wide_parts(metal_shapes, blocks, &band, metal.wide.value)?;
    let depth = wide.iter().map(|part| part.y0 - bounds.y0).min();
    Ok(depth.map_or(metal.space.value, |depth| (metal.wide_space.value - depth).max(metal.space.value)))
}

/// Where a fan comes closer than a rule allows: its net, the net or wide metal it comes to, and where.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Crowding {
    net: usize,
    other: Option<usize>,
    near: Rect,
    rule: Rule,
}

/// The metal of the cells beside a fan, on which its wires land, and the wide parts of that metal and
/// of the cells' fill blocks.
#[derive(Clone, Debug, Default)]
struct Beside {
    metal: Vec<Rect>,
    wide: Vec<Rect>,
}

impl Beside {
    fn new(metal: &[Rect], blocks: &[Rect], window: &Rect, rules: &Metal) -> Result<Beside, String> {
        let wide = wide_parts(metal, blocks, window, rules.wide.value)?;
        Ok(Beside { metal: metal.iter().filter(|rect| meets(rect, window)).copied().collect(), wide })
    }
}

/// Whether a piece comes closer than `space` to a wide part. Across a corner of the part the spacing
/// holds only if the corner lies open, because Magic measures past the end of a wide edge only where no
/// metal lies beyond it. A wire that lands on a line beside a fill block fills that corner.
fn too_close(piece: &Rect, part: &Rect, space: Nm, metal: &[&Rect]) -> bool {
    if spaced(piece, part, space) {
        return false;
    }
    let along_x = piece.x1.min(part.x1) - piece.x0.max(part.x0);
    let along_y = piece.y1.min(part.y1) - piece.y0.max(part.y0);
    if along_x > 0 || along_y > 0 {
        return true;
    }
    let x = if piece.x1 <= part.x0 { part.x0 - 1 } else { part.x1 + 1 };
    let y = if piece.y1 <= part.y0 { part.y0 - 1 } else { part.y1 + 1 };
    !metal.iter().any(|rect| rect.x0 <= x && x <= rect.x1 && rect.y0 <= y && y <= rect.y1)
}

/// The first place where the nets of a fan come closer than the layer's spacing to each other, or than
/// its wide spacing to wide metal, a net's own or beside the fan. A piece that meets wide metal beside
/// the fan touches it, and Magic sees no gap there.
fn crowded(nets: &[Vec<Rect>], beside: &Beside, metal: &Metal) -> Result<Option<Crowding>, String> {
    let found = |net, other, piece: &Rect, rect: &Rect, rule: Rule| Some(Crowding { net, other, near: spacing::intersection(&piece.grow(rule.value), &rect.grow(rule.value)), rule });
    let drawn: Vec<&Rect> = beside.metal.iter().chain(nets.iter().flatten()).collect();
    let mut own = Vec::new();
    for net in nets {
        match net.iter().copied().reduce(|total, rect| total.union(&rect)) {
            Some(bounds) => own.push(wide_parts(net, &[], &bounds, metal.wide.value)?),
            None => own.push(Vec::new()),
        }
    }
    for (first, one) in nets.iter().enumerate() {
        for (second, other) in nets.iter().enumerate().skip(first + 1) {
            for a in one {
                if let Some(b) = other.iter().find(|b| !spaced(a, b, metal.space.value)) {
                    return Ok(found(first, Some(second), a, b, metal.space));
                }
            }
            for (wide, pieces, net, to) in [(&own[first], other, second, first), (&own[second], one, first, second)] {
                for part in wide {
                    if let Some(piece) = pieces.iter().find(|piece| !spaced(piece, part, metal.wide_space.value)) {
                        return Ok(found(net, Some(to), piece, part, metal.wide_space));
                    }
                }
            }
        }
        for piece in one {
            if let Some(part) = beside.wide.iter().find(|part| !meets(piece, part) && too_close(piece, part, metal.wide_space.value, &drawn)) {
                return Ok(found(first, None, piece, part, metal.wide_space));
            }
        }
    }
    Ok(None)
}

/// Refuses a fan whose nets come closer than a rule allows, naming the rule.
fn check_fan(fan: &str, nets: &[Vec<Rect>], beside: &Beside, metal: &Metal, origin: Point) -> Result<(), String> {
    let Some(crowding) = crowded(nets, beside, metal)? else {
        return Ok(());
    };
    let layer = metal.layer.lef_name().unwrap_or("metal");
    let centre = crowding.near.centre();
    let at = format!("({}, {})", microns(centre.x - origin.x), microns(centre.y - origin.y));
    let (net, limit, rule) = (crowding.net, microns(crowding.rule.value), crowding.rule.name);
    Err(match crowding.other {
        Some(other) if crowding.rule == metal.space => format!("the {fan}'s wires to lines {} and {} come closer than {limit} um on {layer} at {at} ({rule})", net.min(other), net.max(other)),
        Some(other) => format!("the {fan}'s wire to line {net} comes closer than {limit} um to the wide {layer} of line {other} at {at} ({rule})"),
        None => format!("the {fan}'s wire to line {net} comes closer than {limit} um to wide {layer} beside the fan at {at} ({rule})"),
    })
}

/// A supply's strap in the y array (`along_y`, drawn along x) and in the x array (`along_x`, drawn along y).
#[derive(Clone, Copy, Debug)]
struct Supply {
    port: &'static str,
    along_y: Rect,
    along_x: Rect,
}

/// The ways of joining the two supplies at the corner, tried in this order.
///
/// Along the tracks, each strap of the y array runs on to its track of the x array and along it to
/// the strap. Through the gap, the outer supply does the same and the inner one climbs in the gap
/// between the arrays and crosses the outer track above its metal. By the diagonal, each strap
/// leaves its array at the end away from the tails, straight across the other tracks, and the two
/// wires meet where they cross.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Route {
    Tracks,
    Gap,
    Diagonal,
}

impl Route {
    const ALL: [Route; 3] = [Route::Tracks, Route::Gap, Route::Diagonal];

    fn describe(self) -> &'static str {
        match self {
            Route::Tracks => "along the tracks",
            Route::Gap => "through the gap",
            Route::Diagonal => "by the diagonal",
        }
    }

    /// The wires of each supply, in the order of `supplies`, which must hold two.
    fn wires(self, supplies: &[Supply]) -> Vec<Vec<Rect>> {
        let tracks = |supply: &Supply| {
            let (along_y, along_x) = (supply.along_y, supply.along_x);
            vec![
                Rect::new(along_y.x1, along_y.y0, along_x.x1, along_y.y1),
                Rect::new(along_x.x0, along_x.y1.min(along_y.y0), along_x.x1, along_x.y1.max(along_y.y1)),
            ]
        };
        let outer = if supplies[0].along_y.y0 <= supplies[1].along_y.y0 { 0 } else { 1 };
        supplies
            .iter()
            .enumerate()
            .map(|(index, supply)| {
                let (along_y, along_x) = (supply.along_y, supply.along_x);
                let width = along_y.height();
                match self {
                    Route::Tracks => tracks(supply),
                    Route::Gap if index == outer => tracks(supply),
                    Route::Gap => {
                        let outside = tracks(&supplies[outer]);
                        let outer_top = outside.iter().map(|rect| rect.y1).max().unwrap_or(along_x.y0);
                        let right = supplies[outer].along_x.x0 - MET2_SPACE.value;
                        let left = right - width;
                        let low = (outer_top + MET2_SPACE.value).max(along_x.y0);
                        let high = low + width;
                        vec![
                            Rect::new(along_y.x1, along_y.y0, right, along_y.y1),
                            Rect::new(left, along_y.y0, right, high),
                            Rect::new(left, low, along_x.x1, high),
                            Rect::new(along_x.x0, low.min(along_x.y0), along_x.x1, high.max(along_x.y1)),
                        ]
                    }
                    Route::Diagonal => {
                        let corner = Rect::new(along_y.x1 - width, along_x.y1 - width, along_y.x1, along_x.y1);
                        vec![Rect::new(corner.x0, corner.y0, corner.x1, along_y.y1), Rect::new(corner.x0, corner.y0, along_x.x1, corner.y1)]
                    }
                }
            })
            .collect()
    }
}

/// Whether two shapes overlap or share an edge or a corner.
fn meets(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

/// The first of a supply's join wires that comes closer than metal 2's spacing to metal that is not
/// its own, with that metal and the net it belongs to, if any. `metal` is what is drawn already, in
/// which a shape that meets a supply's strap is that supply's.
fn join_clash(supplies: &[Supply], wires: &[Vec<Rect>], metal: &[Rect]) -> Option<(usize, Rect, Rect, Option<usize>)> {
    let owner = |rect: &Rect| supplies.iter().position(|supply| meets(rect, &supply.along_y) || meets(rect, &supply.along_x));
    let owned: Vec<(Rect, Option<usize>)> = metal.iter().map(|rect| (*rect, owner(rect))).collect();
    for (net, own) in wires.iter().enumerate() {
        for wire in own {
            let others = owned.iter().copied().chain(wires.iter().enumerate().flat_map(|(other, rects)| rects.iter().map(move |rect| (*rect, Some(other)))));
            for (rect, belongs) in others {
                if belongs != Some(net) && !spaced(wire, &rect, MET2_SPACE.value) {
                    return Some((net, *wire, rect, belongs));
                }
            }
        }
    }
    None
}

/// The join wires of both supplies by the first route that keeps metal 2's spacing, or why none does.
fn join_supplies(supplies: &[Supply], metal: &[Rect], origin: Point) -> Result<Vec<Vec<Rect>>, String> {
    if supplies.len() != 2 {
        return Err(format!("the corner joins two supplies, and {} were given", supplies.len()));
    }
    for supply in supplies {
        if supply.along_x.x0 <= supply.along_y.x1 || supply.along_y.is_empty() || supply.along_x.is_empty() {
            return Err(format!("the {} straps of the two edge arrays do not meet at the corner", supply.port));
        }
    }
    let mut refusals = Vec::new();
    for route in Route::ALL {
        let wires = route.wires(supplies);
        let Some((net, wire, rect, belongs)) = join_clash(supplies, &wires, metal) else {
            return Ok(wires);
        };
        let near = spacing::intersection(&wire.grow(MET2_SPACE.value), &rect);
        let at = Point::new(near.centre().x - origin.x, near.centre().y - origin.y);
        let other = belongs.map_or("other metal 2", |index| supplies[index].port);
        refusals.push(format!("{} {} comes to {other} at ({}, {})", route.describe(), supplies[net].port, microns(at.x), microns(at.y)));
    }
    Err(format!("no join of the supplies at the corner keeps {} um on metal 2 ({}): {}", microns(MET2_SPACE.value), MET2_SPACE.name, refusals.join(", ")))
}

fn mean(values: &[Nm]) -> Nm {
    values.iter().sum::<Nm>() / values.len().max(1) as Nm
}

/// A line of a receptor array, by its run and index.
fn line_of(port: &Port) -> Option<(Run, usize)> {
    match (port.run, port.copy) {
        (Some(Run::Vertical), Some((column, _))) => Some((Run::Vertical, column)),
        (Some(Run::Horizontal), Some((_, row))) => Some((Run::Horizontal, row)),
        _ => None,
    }
}

/// The lines of a receptor array that run one way, in the order of their index.
fn lines(receptors: &Built, run: Run) -> Vec<(usize, &Port)> {
    let mut found: Vec<(usize, &Port)> = receptors.ports.iter().filter_map(|port| line_of(port).filter(|line| line.0 == run).map(|line| (line.1, port))).collect();
    found.sort_by_key(|(index, _)| *index);
    found
}

/// The ports that a receptor array gives each copy of its own, column by column.
fn copies(receptors: &Built) -> Vec<(usize, usize, &Port)> {
    let mut found: Vec<(usize, usize, &Port)> = receptors.ports.iter().filter(|port| port.run.is_none()).filter_map(|port| port.copy.map(|(column, row)| (column, row, port))).collect();
    found.sort_by_key(|(column, row, _)| (*column, *row));
    found
}

/// The tails of an edge array, one for each line, in the order of their index, by name.
fn tails(edge: &Built) -> Vec<(usize, String)> {
    let mut found: Vec<(usize, String)> = edge.ports.iter().filter_map(|port| port.copy.map(|(index, _)| (index, port.name.clone()))).collect();
    found.sort_by_key(|(index, _)| *index);
    found
}

/// Where the tile's parts land, and the fans between them.
struct Plan {
    receptors: Placing,
    x_array: Placing,
    y_array: Placing,
    edge_depth: Nm,
    fan_x: Fan,
    fan_x_height: Nm,
    fan_y: Fan,
    fan_y_width: Nm,
    from_tails: Nm,
    y_short: Nm,
    vias: Vec<Point>,
}

impl TileCell {
    pub fn from_description(description: &TileDescription, receptors: &Built, edge: &Built) -> Result<TileCell, String> {
        let called = description.name.clone().unwrap_or_else(|| Self::default_name(receptors, edge));
        let (lines_x, lines_y) = (lines(receptors, Run::Vertical), lines(receptors, Run::Horizontal));
        let count = lines_x.len();
        if count < 2 || lines_y.len() != count {
            return Err(format!("{called}: {} has {count} X lines and {} Y lines, and a tile takes a square receptor array of at least 2 lines", receptors.name, lines_y.len()));
        }
        for (letter, found) in [("X", &lines_x), ("Y", &lines_y)] {
            if found.iter().enumerate().any(|(index, (line, _))| *line != index) {
                return Err(format!("{called}: {} numbers its {letter} lines other than 0 to {}", receptors.name, count - 1));
            }
        }
        for wanted in ["L0", "LN", "OUT", "VDD", "VSS"] {
            if !edge.ports.iter().any(|port| port.name == wanted) {
                return Err(format!("{called}: {} has no port {wanted}, so it is no edge array", edge.name));
            }
        }
        let count_tails = tails(edge).len();
        if tails(edge).iter().enumerate().any(|(index, (tail, _))| *tail != index) {
            return Err(format!("{called}: {} numbers its tails other than 0 to {}", edge.name, count_tails.saturating_sub(1)));
        }
        if count_tails != count {
            return Err(format!("{called}: {} has {count_tails} tails for {count} lines of {}", edge.name, receptors.name));
        }
        let owned = copies(receptors);
        for column in 0..count {
            for row in 0..count {
                if !owned.iter().any(|(at_column, at_row, _)| (*at_column, *at_row) == (column, row)) {
                    return Err(format!("{called}: {} has no port of receptor {column}, {row} of its own, so it is no receptor array", receptors.name));
                }
            }
        }
        if !receptors.ports.iter().any(|port| port.usage == Use::Ground) {
            return Err(format!("{called}: {} has no substrate port", receptors.name));
        }
        let tile = TileCell { name: description.name.clone(), receptors: receptors.clone(), edge: edge.clone(), lines: count };
        tile.drawing().map_err(|error| format!("{called}: {error}"))?;
        Ok(tile)
    }

    /// A tile carries the whole names of its receptor array and its edge array.
    fn default_name(receptors: &Built, edge: &Built) -> String {
        format!("tile_{}_{}", receptors.name, edge.name)
    }

    fn ground(&self) -> String {
        self.receptors.ports.iter().find(|port| port.usage == Use::Ground).map(|port| port.name.clone()).expect("checked when built")
    }

    /// The labelled pin of one port of a child, in the child's frame.
    fn pin(cell: &Built, port: &str) -> Result<Rect, String> {
        cell.drawing.labels.iter().find(|label| label.text == port).map(|label| label.shape).ok_or_else(|| format!("{} labels no {port}", cell.name))
    }

    /// The metal 2 strap of the edge array that its supply or output pin lies on.
    fn strap(&self, port: &str) -> Result<Rect, String> {
        let pin = Self::pin(&self.edge, port)?;
        self.edge
            .drawing
            .shapes
            .iter()
            .filter(|(layer, rect)| *layer == Layer::Met2 && rect.contains(&pin))
            .map(|(_, rect)| *rect)
            .max_by_key(|rect| rect.height())
            .ok_or_else(|| format!("{} has no metal 2 strap under its pin {port}", self.edge.name))
    }

    /// Centres along the edge of the pieces of the lines that run one way, at one edge of the
    /// receptor array (x for X at the bottom, y for Y at the left).
    fn line_centres(&self, run: Run) -> Result<Vec<Nm>, String> {
        lines(&self.receptors, run)
            .into_iter()
            .map(|(_, port)| {
                let at_edge = |shape: &Rect| if run == Run::Vertical { shape.y0 == 0 } else { shape.x0 == 0 };
                let piece = self.receptors.drawing.labels.iter().find(|label| label.text == port.name && at_edge(&label.shape));
                let piece = piece.ok_or_else(|| format!("{}: the line {} does not reach the edge", self.receptors.name, port.name))?;
                Ok(if run == Run::Vertical { piece.shape.centre().x } else { piece.shape.centre().y })
            })
            .collect()
    }

    /// Centres of the tail pins along the edge array's bottom edge.
    fn tail_centres(&self) -> Result<Vec<Nm>, String> {
        tails(&self.edge).iter().map(|(_, name)| Ok(Self::pin(&self.edge, name)?.centre().x)).collect()
    }

    /// How far the fans keep from the edges they run between, by the wide metal along each edge:
    /// from the tails, below the X lines and left of the Y lines.
    fn clearances(&self, edge: &Rect, receptors: &Rect) -> Result<(Nm, Nm, Nm), String> {
        let transposed = |rects: Vec<Rect>| -> Vec<Rect> { rects.iter().map(Rect::transposed).collect() };
        let (edge_drawing, receptors_drawing) = (&self.edge.drawing, &self.receptors.drawing);
        let from_tails = clearance(&edge_drawing.flat(Layer::Met2), &edge_drawing.flat(Layer::FillObsM2), edge, &METAL2)?;
        let below_lines = clearance(&receptors_drawing.flat(Layer::Met2), &receptors_drawing.flat(Layer::FillObsM2), receptors, &METAL2)?;
        let left_of_lines = clearance(&transposed(receptors_drawing.flat(Layer::Met2)), &transposed(receptors_drawing.flat(Layer::FillObsM2)), &receptors.transposed(), &METAL2)?;
        Ok((from_tails, below_lines, left_of_lines))
    }

    fn plan(&self) -> Result<Plan, String> {
        let receptors = self.receptors.drawing.bounds().ok_or("the receptor array has no shapes")?;
        let edge = self.edge.drawing.bounds().ok_or("the edge array has no shapes")?;
        if receptors.x0 != 0 || receptors.y0 != 0 || edge.x0 != 0 || edge.y0 != 0 {
            return Err("the receptor and edge arrays must have their lower left corners at the origin".into());
        }
        let edge_depth = edge.height();
        let tails = self.tail_centres()?;
        let (lines_x, lines_y) = (self.line_centres(Run::Vertical)?, self.line_centres(Run::Horizontal)?);
        let (from_tails, below_lines, left_of_lines) = self.clearances(&edge, &receptors)?;

        // the y fan: tails at the y array's right edge, lines at the receptors' left edge
        let pad = VIA2.value / 2 + MET2_ENCLOSES_VIA2_ONE_WAY.value;
        let y_short = 2 * pad + left_of_lines;
        let y_shift = snap_down(mean(&lines_y) - mean(&tails));
        let fan_y = Fan::new(tails.iter().zip(&lines_y).map(|(tail, line)| (tail + y_shift, *line)).collect());
        // the arrays keep nwell.2a from each other, the widest spacing that their edges hold
        let mut fan_y_width = fan_y.least_height(from_tails, MET2_SPACE.value + y_short).max(NWELL_SPACE.value);

        // the x fan: tails at the x array's top edge, lines at the receptors' bottom edge
        let x_shift = snap_down(mean(&lines_x) - mean(&tails));
        let fan_x = Fan::new(tails.iter().zip(&lines_x).map(|(tail, line)| (tail + x_shift, *line)).collect());
        let fan_x_height = fan_x.least_height(from_tails, below_lines).max(NWELL_SPACE.value);

        // the x array must clear the y array where the y array reaches down beside it
        let receptors_y = edge_depth + fan_x_height;
        let y_array_y = receptors_y + y_shift;
        if y_array_y < edge_depth + NWELL_SPACE.value {
            fan_y_width = fan_y_width.max(NWELL_SPACE.value - x_shift);
        }
        let receptors_x = edge_depth + fan_y_width;
        let x_array_x = receptors_x + x_shift;

        Ok(Plan {
            receptors: Placing { orient: Orient::R0, at: Point::new(receptors_x, receptors_y) },
            x_array: Placing { orient: Orient::MX, at: Point::new(x_array_x, edge_depth) },
            y_array: Placing { orient: Orient::R90, at: Point::new(edge_depth, y_array_y) },
            edge_depth,
            fan_x,
            fan_x_height,
            fan_y,
            fan_y_width,
            from_tails,
            y_short,
            vias: lines_y.iter().map(|line| Point::new(receptors_x - pad - left_of_lines, receptors_y + line)).collect(),
        })
    }

    /// The fans, each net with its via's metal 2 and its metal 3 on to the Y line, checked against
    /// the metal of the parts placed before them.
    fn draw_fans(&self, top: &mut Drawing, plan: &Plan, origin: Point) -> Result<(), String> {
        let (receptors_x, receptors_y, edge_depth) = (plan.receptors.at.x, plan.receptors.at.y, plan.edge_depth);
        let children: Vec<(Vec<Rect>, Vec<Rect>)> = [METAL2, METAL3].iter().map(|metal| (top.flat(metal.layer), top.flat(metal.block))).collect();
        let x_nets: Vec<Vec<Rect>> = plan.fan_x.wires(plan.fan_x_height, plan.from_tails, 0).iter().map(|wire| wire.iter().map(|rect| rect.moved(Point::new(receptors_x, edge_depth))).collect()).collect();
        let y_wires: Vec<Vec<Rect>> = plan.fan_y.wires(plan.fan_y_width, plan.from_tails, plan.y_short).iter().map(|wire| wire.iter().map(|rect| rect.transposed().moved(Point::new(edge_depth, receptors_y))).collect()).collect();
        let mut y_nets = y_wires.clone();
        let mut y_stubs = Vec::new();
        for (net, centre) in y_nets.iter_mut().zip(&plan.vias) {
            let (lower, upper) = via2(&mut Drawing::new("via2"), *centre);
            net.push(lower);
            y_stubs.push(vec![upper, Rect::new(upper.x0, upper.y0, receptors_x, upper.y1)]);
        }
        for (fan, nets, metal, (metal_shapes, blocks)) in [("x fan", &x_nets, METAL2, &children[0]), ("y fan", &y_nets, METAL2, &children[0]), ("y fan", &y_stubs, METAL3, &children[1])] {
            let bounds = nets.iter().flatten().copied().reduce(|total, rect| total.union(&rect)).ok_or_else(|| format!("the {fan} has no wires"))?;
            let beside = Beside::new(metal_shapes, blocks, &bounds.grow(metal.reach()), &metal)?;
            check_fan(fan, nets, &beside, &metal, origin)?;
        }
        top.add_all(Layer::Met2, x_nets.into_iter().chain(y_wires).flatten());
        for centre in &plan.vias {
            let (_, upper) = via2(top, *centre);
            top.add(Layer::Met3, Rect::new(upper.x0, upper.y0, receptors_x, upper.y1));
        }
        Ok(())
    }

    /// The supplies: the straps of the two arrays joined by the first route that keeps met2.2.
    fn join_straps(&self, top: &mut Drawing, plan: &Plan, origin: Point) -> Result<(), String> {
        let mut straps = Vec::new();
        for port in ["VDD", "VSS"] {
            let strap = self.strap(port)?;
            straps.push(Supply { port, along_y: plan.y_array.rect(&strap), along_x: plan.x_array.rect(&strap) });
        }
        for wires in join_supplies(&straps, &top.flat(Layer::Met2), origin)? {
            top.add_all(Layer::Met2, wires);
        }
        Ok(())
    }

    fn label_ports(&self, top: &mut Drawing, plan: &Plan) -> Result<(), String> {
        let (x_array, y_array) = (plan.x_array, plan.y_array);
        let renamed = [("L0", x_array, "X0"), ("LN", x_array, "XN"), ("L0", y_array, "Y0"), ("LN", y_array, "YN"), ("OUT", x_array, "OUTX"), ("OUT", y_array, "OUTY"), ("VDD", x_array, "VDD"), ("VSS", x_array, "VSS")];
        for (port, placing, name) in renamed {
            let label = self.edge.drawing.labels.iter().find(|label| label.text == port).ok_or_else(|| format!("{} labels no {port}", self.edge.name))?;
            top.label(name, label.layer, placing.rect(&label.shape));
        }
        let owned: Vec<&str> = copies(&self.receptors).iter().map(|(_, _, port)| port.name.as_str()).collect();
        for label in self.receptors.drawing.labels.iter().filter(|label| owned.contains(&label.text.as_str())) {
            top.labels.push(Label { at: plan.receptors.point(label.at), shape: plan.receptors.rect(&label.shape), ..label.clone() });
        }
        Ok(())
    }
}

impl Generator for TileCell {
    fn name(&self) -> String {
        self.name.clone().unwrap_or_else(|| Self::default_name(&self.receptors, &self.edge))
    }

    /// The ladder ends and outputs of both axes, every receptor's stand-in input (column major, as
    /// the testbench takes them) and the supplies.
    fn ports(&self) -> Vec<Port> {
        let mut ports: Vec<Port> = ["X0", "XN", "Y0", "YN"].iter().map(|name| Port::signal(name, Direction::Input)).collect();
        ports.extend(["OUTX", "OUTY"].iter().map(|name| Port::signal(name, Direction::Output)));
        ports.extend(copies(&self.receptors).into_iter().map(|(_, _, port)| Port::new(&port.name, port.direction, port.usage)));
        ports.push(Port::new("VDD", Direction::Inout, Use::Power));
        ports.push(Port::new("VSS", Direction::Inout, Use::Ground));
        ports
    }

    /// The receptor array's lines X(i) and Y(j) as the tails of the two edge arrays, from the description alone.
    fn netlist(&self) -> Subcircuit {
        let mut netlist = Subcircuit::new(&self.name(), &self.ports());
        for child in [&self.receptors, &self.edge] {
            if let Some(inner) = &child.netlist {
                netlist.adopt(inner);
            }
        }
        let ground = self.ground();
        let receptor_nets: Vec<String> = self
            .receptors
            .ports
            .iter()
            .map(|port| match line_of(port) {
                _ if port.name == ground => "VSS".to_string(),
                Some((Run::Vertical, index)) => format!("line_x{index}"),
                Some((_, index)) => format!("line_y{index}"),
                None => port.name.clone(),
            })
            .collect();
        let nets: Vec<&str> = receptor_nets.iter().map(String::as_str).collect();
        netlist.add("xreceptors", &nets, &self.receptors.name, &[]);
        for (instance, axis, low, high, out) in [("xedge_x", "x", "X0", "XN", "OUTX"), ("xedge_y", "y", "Y0", "YN", "OUTY")] {
            let edge_nets: Vec<String> = self
                .edge
                .ports
                .iter()
                .map(|port| match (port.name.as_str(), port.copy) {
                    ("L0", _) => low.to_string(),
                    ("LN", _) => high.to_string(),
                    ("OUT", _) => out.to_string(),
                    (_, Some((index, _))) => format!("line_{axis}{index}"),
                    (other, None) => other.to_string(),
                })
                .collect();
            let nets: Vec<&str> = edge_nets.iter().map(String::as_str).collect();
            netlist.add(instance, &nets, &self.edge.name, &[]);
        }
        netlist
    }

    fn drawing(&self) -> Result<Drawing, String> {
        let plan = self.plan()?;
        let mut top = Drawing::new(&self.name());
        plan.receptors.place(&mut top, &self.receptors.drawing)?;
        plan.x_array.place(&mut top, &self.edge.drawing)?;
        plan.y_array.place(&mut top, &self.edge.drawing)?;
        let origin = top.bounds().map_or(Point::new(0, 0), |bounds| Point::new(bounds.x0, bounds.y0));
        self.draw_fans(&mut top, &plan, origin)?;
        self.join_straps(&mut top, &plan, origin)?;
        self.label_ports(&mut top, &plan)?;
        top.at_origin()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The receptor and edge arrays of the 2 by 2 tile with the ladder 20 um long.
    fn parts() -> (Built, Built) {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/tile_2x2_ladder20.toml")).unwrap();
        let description: crate::Description = toml::from_str(&text).unwrap();
        let built = crate::build(&description).unwrap();
        let find = |prefix: &str| built.iter().find(|cell| cell.name.starts_with(prefix)).unwrap().clone();
        (find("array_2x2"), find("edge_array_2"))
    }

    fn tile(receptors: &Built, edge: &Built) -> Result<TileCell, String> {
        TileCell::from_description(&TileDescription { name: None, receptors: receptors.name.clone(), edge: edge.name.clone() }, receptors, edge)
    }

    fn port<'a>(cell: &'a mut Built, name: &str) -> &'a mut Port {
        cell.ports.iter_mut().find(|port| port.name == name).unwrap()
    }

    #[test]
    fn lines_and_receptors_are_read_from_the_declarations() {
        let (receptors, edge) = parts();
        let cell = tile(&receptors, &edge).unwrap();
        let numbered = |run| lines(&receptors, run).into_iter().map(|(index, port)| (index, port.name.clone())).collect::<Vec<_>>();
        assert_eq!(numbered(Run::Vertical), [(0, "X0".to_string()), (1, "X1".to_string())]);
        assert_eq!(numbered(Run::Horizontal), [(0, "Y0".to_string()), (1, "Y1".to_string())]);
        let names: Vec<String> = cell.ports().into_iter().map(|port| port.name).collect();
        assert_eq!(names[6..10], ["PH_0_0", "PH_0_1", "PH_1_0", "PH_1_1"]);
        let netlist = cell.netlist();
        assert_eq!(netlist.elements[0].nets[..4], ["line_x0", "line_x1", "line_y0", "line_y1"]);
    }

    /// The tile's refusal once `edit` has changed the receptor array's ports.
    fn refused(edit: impl Fn(&mut Built)) -> String {
        let (mut receptors, edge) = parts();
        edit(&mut receptors);
        tile(&receptors, &edge).unwrap_err()
    }

    #[test]
    fn line_numbers_must_run_from_zero() {
        let error = refused(|receptors| port(receptors, "X0").copy = Some((2, 0)));
        assert!(error.contains("numbers its X lines other than 0 to 1"), "{error}");
        let error = refused(|receptors| port(receptors, "Y1").copy = Some((0, 0)));
        assert!(error.contains("numbers its Y lines other than 0 to 1"), "{error}");
    }

    #[test]
    fn tails_are_read_from_the_declarations_in_either_order() {
        let (receptors, mut edge) = parts();
        let netlist = tile(&receptors, &edge).unwrap().netlist();
        edge.ports.reverse();
        assert_eq!(tails(&edge), [(0, "TAIL0".to_string()), (1, "TAIL1".to_string())]);
        let turned = tile(&receptors, &edge).unwrap().netlist();
        let edge_nets = |netlist: &Subcircuit| netlist.elements.iter().filter(|element| element.name.starts_with("xedge")).map(|element| element.nets.iter().filter(|net| net.starts_with("line")).cloned().collect::<Vec<_>>()).collect::<Vec<_>>();
        assert_eq!(edge_nets(&netlist), [["line_x0", "line_x1"], ["line_y0", "line_y1"]]);
        assert_eq!(edge_nets(&turned), [["line_x1", "line_x0"], ["line_y1", "line_y0"]]);
    }

    #[test]
    fn tail_numbers_must_run_from_zero() {
        let (receptors, mut edge) = parts();
        port(&mut edge, "TAIL0").copy = Some((2, 0));
        let error = tile(&receptors, &edge).unwrap_err();
        assert!(error.contains("numbers its tails other than 0 to 1"), "{error}");
        port(&mut edge, "TAIL0").copy = Some((0, 0));
        port(&mut edge, "TAIL1").copy = None;
        let error = tile(&receptors, &edge).unwrap_err();
        assert!(error.contains("has 1 tails for 2 lines"), "{error}");
    }

    #[test]
    fn undeclared_line_is_missing() {
        let error = refused(|receptors| port(receptors, "Y1").run = None);
        assert!(error.contains("2 X lines and 1 Y lines"), "{error}");
    }

    #[test]
    fn every_receptor_needs_a_port_of_its_own() {
        let error = refused(|receptors| port(receptors, "PH_1_0").copy = None);
        assert!(error.contains("no port of receptor 1, 0 of its own"), "{error}");
        let error = refused(|receptors| port(receptors, "PH_1_1").copy = Some((0, 1)));
        assert!(error.contains("no port of receptor 1, 1 of its own"), "{error}");
    }

    #[test]
    fn overlapping_rightward_wires_run_higher_from_the_left() {
        let fan = Fan::new(vec![(0, 3000), (1000, 4000), (10000, 12000)]);
        assert_eq!(fan.levels, vec![1, 0, 0]);
    }

    #[test]
    fn overlapping_leftward_wires_run_higher_from_the_right() {
        let fan = Fan::new(vec![(3000, 0), (4000, 1000), (12000, 10000)]);
        assert_eq!(fan.levels, vec![0, 1, 0]);
    }

    #[test]
    fn wires_heading_apart_share_a_level() {
        let fan = Fan::new(vec![(1000, 0), (2000, 3000)]);
        assert_eq!(fan.levels, vec![0, 0]);
        assert_eq!(fan.depth(), 1);
    }

    /// The nets and rule of the first crowding of a fan with nothing beside it.
    fn crowding(nets: &[Vec<Rect>], metal: &Metal) -> Option<(usize, Option<usize>, &'static str)> {
        crowded(nets, &Beside::default(), metal).unwrap().map(|found| (found.net, found.other, found.rule.name))
    }

    #[test]
    fn drawn_fan_keeps_its_spacing() {
        let fan = Fan::new(vec![(0, 3000), (1000, 4000), (2000, 5000), (9000, 6000), (9500, 8000)]);
        let height = fan.least_height(MET2_SPACE.value, MET2_SPACE.value);
        assert_eq!(crowding(&fan.wires(height, MET2_SPACE.value, 0), &METAL2), None);
    }

    #[test]
    fn fan_without_levels_is_crowded() {
        let fan = Fan { wires: vec![(0, 3000), (1000, 4000)], levels: vec![0, 0] };
        assert_eq!(crowding(&fan.wires(2000, MET2_SPACE.value, 0), &METAL2), Some((0, Some(1), "met2.2")));
        let fan = Fan { wires: vec![(1000, 4000), (0, 3000)], levels: vec![0, 0] };
        assert_eq!(crowding(&fan.wires(2000, MET2_SPACE.value, 0), &METAL2), Some((0, Some(1), "met2.2")));
    }

    #[test]
    fn wires_just_apart_are_not_crowded() {
        let near = vec![vec![Rect::new(0, 0, 140, 1000)], vec![Rect::new(280, 0, 420, 1000)]];
        assert_eq!(crowding(&near, &METAL2), None);
        let closer = vec![vec![Rect::new(0, 0, 140, 1000)], vec![Rect::new(275, 0, 415, 1000)]];
        assert_eq!(crowding(&closer, &METAL2), Some((0, Some(1), "met2.2")));
    }

    #[test]
    fn least_height_holds_both_clearances() {
        let fan = Fan::new(vec![(0, 3000), (1000, 4000)]);
        assert_eq!(fan.depth(), 2);
        assert_eq!(fan.least_height(MET2_SPACE.value, MET2_WIDE_SPACE.value), MET2_SPACE.value + 2 * MET2_WIDTH.value + MET2_SPACE.value + 280);
        assert_eq!(fan.least_height(MET2_WIDE_SPACE.value, MET2_SPACE.value), fan.least_height(MET2_SPACE.value, MET2_WIDE_SPACE.value));
    }

    fn window() -> Rect {
        Rect::new(-10_000, -10_000, 10_000, 10_000)
    }

    #[test]
    fn plate_just_wider_than_3_um_both_ways_is_wide() {
        let wide = |plate: Rect| wide_parts(&[plate], &[], &window(), MET2_WIDE.value).unwrap();
        assert_eq!(wide(Rect::new(0, 0, 3005, 3005)), vec![Rect::new(0, 0, 3005, 3005)]);
        assert!(wide(Rect::new(0, 0, 3000, 5000)).is_empty());
        assert!(wide(Rect::new(0, 0, 5000, 3000)).is_empty());
    }

    #[test]
    fn shapes_that_overlap_are_wide_together() {
        let halves = [Rect::new(0, 0, 3005, 1600), Rect::new(0, 1500, 3005, 3100)];
        assert_eq!(wide_parts(&halves, &[], &window(), MET2_WIDE.value).unwrap(), vec![Rect::new(0, 0, 3005, 3100)]);
        let apart = [Rect::new(0, 0, 3005, 1600), Rect::new(0, 1605, 3005, 3205)];
        assert!(wide_parts(&apart, &[], &window(), MET2_WIDE.value).unwrap().is_empty());
    }

    #[test]
    fn only_the_part_of_an_l_shape_that_is_wide_counts() {
        let shape = [Rect::new(0, 0, 4000, 4000), Rect::new(4000, 0, 9000, 1000)];
        assert_eq!(wide_parts(&shape, &[], &window(), MET2_WIDE.value).unwrap(), vec![Rect::new(0, 0, 4000, 4000)]);
    }

    #[test]
    fn block_is_wide_only_where_its_metal_leaves_room() {
        let block = [Rect::new(0, 0, 6140, 4000)];
        let line = |x: Nm| [Rect::new(x, 0, x + 140, 4000)];
        let wide = |metal: &[Rect]| wide_parts(metal, &block, &window(), MET2_WIDE.value).unwrap();
        assert!(wide(&line(3000)).is_empty());
        assert_eq!(wide(&line(3005)), vec![Rect::new(0, 0, 3005, 4000)]);
        assert_eq!(wide(&line(2995)), vec![Rect::new(3135, 0, 6140, 4000)]);
        assert_eq!(wide(&[]), vec![Rect::new(0, 0, 6140, 4000)]);
    }

    #[test]
    fn empty_window_is_refused() {
        let plate = [Rect::new(0, 0, 4000, 4000)];
        assert!(wide_parts(&plate, &[], &Rect { x0: 10, y0: 0, x1: 0, y1: 10 }, MET2_WIDE.value).unwrap_err().contains("empty window"));
        assert!(wide_parts(&plate, &[], &Rect::new(0, 0, 0, 4000), MET2_WIDE.value).is_err());
        assert!(clearance(&plate, &[], &Rect::new(0, 0, 0, 0), &METAL2).is_err());
        assert!(Beside::new(&plate, &[], &Rect::new(0, 0, 4000, 0), &METAL2).is_err());
    }

    #[test]
    fn clearance_grows_as_wide_metal_nears_the_edge() {
        let bounds = Rect::new(0, 0, 20_000, 20_000);
        let block_from = |depth: Nm| Rect::new(0, depth, 5000, depth + 5000);
        let clear = |blocks: &[Rect]| clearance(&[], blocks, &bounds, &METAL2).unwrap();
        assert_eq!(clear(&[]), MET2_SPACE.value);
        assert_eq!(clear(&[block_from(0)]), 280);
        assert_eq!(clear(&[block_from(100)]), 180);
        assert_eq!(clear(&[block_from(140)]), MET2_SPACE.value);
        assert_eq!(clear(&[block_from(145)]), MET2_SPACE.value);
        let (near, far) = (block_from(50).moved(Point::new(10_000, 0)), block_from(200));
        assert_eq!(clear(&[near, far]), 230);
        assert_eq!(clear(&[far, near]), 230);
    }

    #[test]
    fn clearance_counts_wide_metal_as_a_block_does() {
        let bounds = Rect::new(0, 0, 20_000, 20_000);
        assert_eq!(clearance(&[Rect::new(0, 20, 5000, 5000)], &[], &bounds, &METAL2).unwrap(), 260);
        assert_eq!(clearance(&[Rect::new(0, 20, 5000, 5000)], &[], &bounds, &METAL3).unwrap(), 380);
        assert_eq!(clearance(&[Rect::new(0, 20, 2900, 5000)], &[], &bounds, &METAL3).unwrap(), MET3_SPACE.value);
    }

    /// A 4 um plate and a wire along x whose top lies `gap` below it.
    fn plate_and_wire(gap: Nm) -> (Vec<Rect>, Vec<Rect>) {
        (vec![Rect::new(0, 0, 4000, 4000)], vec![Rect::new(-1000, -gap - 140, 5000, -gap)])
    }

    #[test]
    fn wire_pair_keeps_the_wide_spacing_from_a_wide_net_in_either_order() {
        for (gap, expected) in [(280, None), (275, Some("met2.3b")), (200, Some("met2.3b")), (135, Some("met2.2"))] {
            let (plate, wire) = plate_and_wire(gap);
            let forward = crowding(&[plate.clone(), wire.clone()], &METAL2);
            let backward = crowding(&[wire, plate], &METAL2);
            assert_eq!(forward.map(|found| found.2), expected, "{gap}");
            assert_eq!(backward.map(|found| found.2), expected, "{gap}");
            if expected == Some("met2.3b") {
                assert_eq!(forward, Some((1, Some(0), "met2.3b")));
                assert_eq!(backward, Some((0, Some(1), "met2.3b")));
            }
        }
    }

    #[test]
    fn wire_keeps_the_wide_spacing_from_wide_metal_beside_the_fan() {
        for (gap, clear) in [(280, true), (275, false)] {
            let (plate, wire) = plate_and_wire(gap);
            let beside = Beside::new(&[], &plate, &window(), &METAL2).unwrap();
            let found = crowded(&[wire.clone()], &beside, &METAL2).unwrap();
            assert_eq!(found.is_none(), clear, "{gap}");
            let beside = Beside::new(&plate, &[], &window(), &METAL2).unwrap();
            let found = crowded(&[vec![], wire], &beside, &METAL2).unwrap();
            assert_eq!(found.map(|found| (found.net, found.other, found.rule.name)), (!clear).then_some((1, None, "met2.3b")));
        }
    }

    #[test]
    fn metal_3_keeps_its_own_wide_spacing() {
        let block = [Rect::new(0, 0, 4000, 4000)];
        for (gap, clear) in [(400, true), (395, false)] {
            let stub = vec![Rect::new(-1000, -gap - 330, 5000, -gap)];
            let beside = Beside::new(&[], &block, &window(), &METAL3).unwrap();
            let found = crowded(&[stub.clone()], &beside, &METAL3).unwrap();
            assert_eq!(found.map(|found| found.rule.name), (!clear).then_some("met3.3d"), "{gap}");
            let found = crowded(&[stub], &beside, &METAL2).unwrap();
            assert_eq!(found, None, "{gap} on metal 2");
        }
    }

    #[test]
    fn wire_landing_beside_a_block_fills_its_corner() {
        // a line reaches the block's lower edge, and a stem lands on it from below
        let block = [Rect::new(0, 0, 8000, 4000)];
        let line = Rect::new(1000, 0, 1140, 4000);
        let stem = vec![Rect::new(1000, -1000, 1140, 0)];
        let beside = Beside::new(&[line], &block, &window(), &METAL2).unwrap();
        assert!(beside.wide.iter().any(|part| part.x0 == 1140 && part.y0 == 0));
        assert_eq!(crowded(&[stem.clone()], &beside, &METAL2).unwrap(), None);

        // the same stem beside an open corner of wide metal
        let corner = Beside::new(&[], &[Rect::new(1200, 0, 8000, 4000)], &window(), &METAL2).unwrap();
        let found = crowded(&[stem.clone()], &corner, &METAL2).unwrap();
        assert_eq!(found.map(|found| found.rule.name), Some("met2.3b"));

        // a stem that touches the wide metal
        let touching = Beside::new(&[], &[Rect::new(1140, 0, 8000, 4000)], &window(), &METAL2).unwrap();
        assert_eq!(crowded(&[stem], &touching, &METAL2).unwrap(), None);

        // a run beside the stem, square to the block's edge, keeps the spacing even so
        let run = vec![Rect::new(1000, -300, 3000, -160), Rect::new(1000, -1000, 1140, -160)];
        let found = crowded(&[run], &beside, &METAL2).unwrap();
        assert_eq!(found.map(|found| found.rule.name), Some("met2.3b"));
    }

    #[test]
    fn crowded_fan_is_refused_by_rule() {
        let (plate, wire) = plate_and_wire(200);
        let beside = Beside::new(&[], &plate, &window(), &METAL2).unwrap();
        let error = check_fan("x fan", &[vec![], wire], &beside, &METAL2, Point::new(0, 0)).unwrap_err();
        assert!(error.contains("x fan's wire to line 1") && error.contains("0.28 um") && error.contains("met2.3b"), "{error}");
        let (plate, wire) = plate_and_wire(100);
        let error = check_fan("x fan", &[wire, plate], &Beside::default(), &METAL2, Point::new(0, 0)).unwrap_err();
        assert!(error.contains("lines 0 and 1") && error.contains("met2.2"), "{error}");
        let stub = vec![Rect::new(-1000, -630, 5000, -300)];
        let beside = Beside::new(&[], &[Rect::new(0, 0, 4000, 4000)], &window(), &METAL3).unwrap();
        let error = check_fan("y fan", &[stub], &beside, &METAL3, Point::new(0, 0)).unwrap_err();
        assert!(error.contains("met3") && error.contains("0.4 um") && error.contains("met3.3d"), "{error}");
        assert!(check_fan("x fan", &[vec![Rect::new(0, 0, 140, 100)]], &beside, &METAL2, Point::new(0, 0)).is_ok());
    }

    #[test]
    fn straight_wire_has_one_piece() {
        let fan = Fan::new(vec![(500, 500)]);
        assert_eq!(fan.wires(1000, MET2_SPACE.value, 100), vec![vec![Rect::new(430, 0, 570, 900)]]);
    }

    const E: Nm = 53_005;
    const X: Nm = 54_275;

    /// The straps of the 2 by 2 tile with the ladder 30 um long, the y array's end at `y`.
    fn supplies(y: Nm) -> Vec<Supply> {
        let strap = |port, track: Nm, level: (Nm, Nm)| Supply {
            port,
            along_y: Rect::new(E - level.1, y + track, E - level.0, y + track + 260),
            along_x: Rect::new(X + track, E - level.1, X + track + 260, E - level.0),
        };
        vec![strap("VDD", 30, (52_585, 52_905)), strap("VSS", 430, (3_030, 3_350))]
    }

    fn straps(supplies: &[Supply]) -> Vec<Rect> {
        supplies.iter().flat_map(|supply| [supply.along_y, supply.along_x]).collect()
    }

    fn route_of(supplies: &[Supply], metal: &[Rect]) -> Option<Route> {
        let wires = join_supplies(supplies, metal, Point::new(0, 0)).ok()?;
        Route::ALL.into_iter().find(|route| route.wires(supplies) == wires)
    }

    #[test]
    fn y_array_above_the_x_array_joins_along_the_tracks() {
        let supplies = supplies(E + 1_270);
        assert_eq!(route_of(&supplies, &straps(&supplies)), Some(Route::Tracks));
    }

    #[test]
    fn y_array_beside_the_x_array_crosses_through_the_gap() {
        let supplies = supplies(-11_785);
        let metal = straps(&supplies);
        let tracks = Route::Tracks.wires(&supplies);
        assert!(matches!(join_clash(&supplies, &tracks, &metal), Some((0, _, _, Some(1)) | (1, _, _, Some(0)))));
        assert_eq!(route_of(&supplies, &metal), Some(Route::Gap));
        let gap = Route::Gap.wires(&supplies);
        let outer_top = tracks[0].iter().map(|rect| rect.y1).max().unwrap();
        assert_eq!(gap[1][2].y0, supplies[1].along_x.y0);
        assert!(gap[1][2].y0 > outer_top + MET2_SPACE.value);
    }

    #[test]
    fn gap_crossing_keeps_exactly_the_spacing_over_a_higher_outer_strap() {
        let mut supplies = supplies(-11_785);
        let (vdd, vss) = (supplies[0].along_x, supplies[1].along_x);
        supplies[0].along_x = Rect::new(vdd.x0, vss.y0, vdd.x1, vss.y1);
        supplies[1].along_x = Rect::new(vss.x0, vdd.y0, vss.x1, vdd.y1);
        let metal = straps(&supplies);
        assert_eq!(route_of(&supplies, &metal), Some(Route::Gap));
        let gap = Route::Gap.wires(&supplies);
        assert_eq!(gap[1][2].y0, supplies[0].along_x.y1 + MET2_SPACE.value);
        let mut closer = gap.clone();
        closer[1][2].y0 -= 5;
        assert!(matches!(join_clash(&supplies, &closer, &metal), Some((0, _, _, Some(1)) | (1, _, _, Some(0)))));
    }

    #[test]
    fn fan_over_the_corner_sends_the_join_by_the_diagonal() {
        let supplies = supplies(E + 320);
        let mut metal = straps(&supplies);
        // a fan wire that runs left over the x array's tracks to a line, just below the y array's end
        metal.push(Rect::new(X + 450, E + 140, X + 7_000, E + 280));
        metal.push(Rect::new(X + 450, E + 140, X + 590, E + 1_270));
        assert_eq!(route_of(&supplies, &metal), Some(Route::Diagonal));
    }

    #[test]
    fn supplies_in_either_order_take_the_same_wires() {
        for y in [E + 1_270, -11_785] {
            let forward = supplies(y);
            let backward: Vec<Supply> = forward.iter().rev().copied().collect();
            let mut wires = join_supplies(&forward, &straps(&forward), Point::new(0, 0)).unwrap();
            wires.reverse();
            assert_eq!(join_supplies(&backward, &straps(&backward), Point::new(0, 0)).unwrap(), wires);
        }
    }

    #[test]
    fn join_wire_just_apart_is_clear_and_just_closer_clashes() {
        let supplies = supplies(E + 1_270);
        let metal = straps(&supplies);
        let vdd = supplies[0].along_x;
        let apart = vec![vec![], vec![Rect::new(vdd.x1 + MET2_SPACE.value, vdd.y0, vdd.x1 + MET2_SPACE.value + 260, vdd.y1)]];
        assert!(join_clash(&supplies, &apart, &metal).is_none());
        let closer = vec![vec![], vec![Rect::new(vdd.x1 + MET2_SPACE.value - 5, vdd.y0, vdd.x1 + MET2_SPACE.value + 255, vdd.y1)]];
        assert!(matches!(join_clash(&supplies, &closer, &metal), Some((1, _, _, Some(0)))));
        let other = vec![Rect::new(vdd.x1 + MET2_SPACE.value - 5, vdd.y0, vdd.x1 + MET2_SPACE.value + 255, vdd.y1)];
        let wires = vec![vec![vdd], vec![]];
        assert!(matches!(join_clash(&supplies, &wires, &other), Some((0, _, _, None))));
    }

    #[test]
    fn own_strap_is_no_clash() {
        let supplies = supplies(E + 1_270);
        let wires = vec![vec![supplies[0].along_y.grow(10)], vec![supplies[1].along_x]];
        assert!(join_clash(&supplies, &wires, &straps(&supplies)).is_none());
    }

    #[test]
    fn corner_with_no_room_is_refused_by_rule() {
        let supplies = supplies(-11_785);
        let mut metal = straps(&supplies);
        metal.push(Rect::new(0, -20_000, 2 * X, -11_785 - 140));
        metal.push(Rect::new(E + 300, -11_000, X - 300, E));
        let error = join_supplies(&supplies, &metal, Point::new(0, 0)).unwrap_err();
        assert!(error.contains("met2.2"), "{error}");
        assert!(error.contains("along the tracks") && error.contains("through the gap") && error.contains("by the diagonal"), "{error}");
    }

    #[test]
    fn missing_or_garbled_straps_are_refused() {
        let supplies = supplies(E + 1_270);
        assert!(join_supplies(&supplies[..1], &[], Point::new(0, 0)).unwrap_err().contains("two supplies"));
        let mut crossed = supplies.clone();
        crossed[1].along_x = crossed[1].along_x.moved(Point::new(-X, 0));
        assert!(join_supplies(&crossed, &[], Point::new(0, 0)).unwrap_err().contains("VSS straps"));
        let mut empty = supplies;
        empty[0].along_y = Rect::new(0, 0, 0, 0);
        assert!(join_supplies(&empty, &[], Point::new(0, 0)).unwrap_err().contains("VDD straps"));
    }
}
