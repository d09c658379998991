use serde::Deserialize;

use crate::blocks::floor_plan::{via_landing, via_pad, Size, PIN_LENGTH};
use crate::blocks::follower::{Follower, FollowerDescription, FollowerLayout};
use crate::drawing::Drawing;
use crate::geometry::{microns, snap_down, snap_up, Nm, Point, Rect};
use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port};
use crate::tech::*;
use crate::cell::Generator;

/// An edge_array table of a description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct EdgeArrayDescription {
    pub name: Option<String>,
    pub pair: Size,
    pub mirror: Size,
    pub ladder: Size,
    /// The followers' source resistors.
    pub degeneration: Option<Size>,
    pub followers: usize,
    pub rows: usize,
}

/// Which outer head of a follower the ladder enters by.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
}

impl Side {
    pub fn other(self) -> Side {
        match self {
            Side::Left => Side::Right,
            Side::Right => Side::Left,
        }
    }

    fn index(self) -> usize {
        match self {
            Side::Left => 0,
            Side::Right => 1,
        }
    }
}

/// One follower of the array: its place in the ladder, where it sits and the head the ladder enters by.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Slot {
    pub index: usize,
    pub column: usize,
    pub row: usize,
    pub enters: Side,
}

impl Slot {
    pub fn leaves(&self) -> Side {
        self.enters.other()
    }
}

/// Followers folded into rows along x, one column of `rows` followers for every `rows` lines.
///
/// Follower i sits in column i / rows. The ladder runs up the even columns and down the odd ones, and
/// each follower is entered by the head on the side where the one before it left, so the link between
/// two followers of a column is a straight metal 2 wire at that side and the link between columns is
/// the abutment of two heads, or a metal 1 hop under the bottom row where the count of rows is even.
/// The last column, where it holds fewer followers, fills from the row where its ladder comes in.
/// Every tail leaves by the bottom edge: a follower's own tail drops to the row below, jogs to a lane
/// that no other wire of its column takes and runs down to the edge, right of the tails in the even
/// columns and left of them in the odd ones, so the pins lie in the order of the lines.
#[derive(Clone, Debug)]
pub struct EdgeArray {
    pub name: Option<String>,
    pub follower: Follower,
    pub followers: usize,
    pub rows: usize,
}

impl EdgeArray {
    pub fn from_description(description: &EdgeArrayDescription) -> Result<EdgeArray, String> {
        let follower = Follower::from_description(&FollowerDescription {
            name: None,
            pair: description.pair.clone(),
            mirror: description.mirror.clone(),
            ladder: description.ladder.clone(),
            degeneration: description.degeneration.clone(),
        })?;
        let array = EdgeArray { name: description.name.clone(), follower, followers: description.followers, rows: description.rows };
        let called = array.name();
        if array.followers < 2 {
            return Err(format!("{called}: {} followers, and a ladder needs at least 2", array.followers));
        }
        if array.rows == 0 || array.rows > array.followers {
            return Err(format!("{called}: {} rows for {} followers, and there must be between 1 and as many rows as followers", array.rows, array.followers));
        }
        Ok(array)
    }

    pub fn columns(&self) -> usize {
        self.followers.div_ceil(self.rows)
    }

    /// The followers in ladder order.
    pub fn slots(&self) -> Vec<Slot> {
        let rows = self.rows;
        let mut slots = Vec::new();
        for column in 0..self.columns() {
            let count = rows.min(self.followers - column * rows);
            let (order, enters): (Vec<usize>, Side) = if column % 2 == 0 {
                // up, leaving the last one by its right head
                ((0..count).collect(), if count % 2 == 1 { Side::Left } else { Side::Right })
            } else {
                // down from the top row, which the column before leaves by its right head
                ((rows - count..rows).rev().collect(), Side::Left)
            };
            let mut side = enters;
            for (place, row) in order.into_iter().enumerate() {
                slots.push(Slot { index: column * rows + place, column, row, enters: side });
                side = side.other();
            }
        }
        slots
    }

    pub fn ports(&self) -> Vec<Port> {
        let follower = Follower::ports();
        let of_follower = |name: &str| follower.iter().find(|port| port.name == name).expect("the follower declares it").clone();
        let mut ports = vec![Port::signal("L0", Direction::Input), Port::signal("LN", Direction::Input), of_follower("OUT")];
        ports.extend((0..self.followers).map(|index| Port { name: format!("TAIL{index}"), ..of_follower("TAIL") }.of_copy(index, 0)));
        ports.extend([of_follower("VDD"), of_follower("VSS")]);
        ports
    }

    /// The row pitch: the mirror's n+ ring keeps difftap.20 from the ladder ring of the row above.
    fn row_pitch(layout: &FollowerLayout) -> Nm {
        snap_up(layout.mirror_ring.y1 + MV_NWELL_DIFF_TO_PTAP.value - layout.ladder_ring.y0).max(layout.height)
    }

    /// Lanes for the tails that pass a follower, nearest the follower's own tail first, on the side that the column's pins take.
    fn lanes(&self, layout: &FollowerLayout, side: Side) -> Result<Vec<Nm>, String> {
        let pitch = MET2_WIDTH.value + MET2_SPACE.value;
        let half = MET2_WIDTH.value / 2;
        let (low, high) = match side {
            Side::Right => (layout.tail.x1, via_landing(layout.links[1]).x0),
            Side::Left => (via_landing(layout.links[0]).x1, layout.tail.x0),
        };
        let mut places = Vec::new();
        for (from, to) in layout.lanes.iter().map(|(from, to)| ((*from).max(low), (*to).min(high))).filter(|(from, to)| to - from >= MET2_WIDTH.value) {
            let mut at = from + half;
            while at + half <= to {
                places.push(at);
                at += pitch;
            }
        }
        if side == Side::Left {
            places.reverse();
        }
        let wanted = self.rows - 1;
        if places.len() < wanted {
            return Err(format!(
                "the follower leaves {} lanes on metal 2 {} of its tail, and {} rows need {wanted} (met2.2)",
                places.len(),
                if side == Side::Left { "left" } else { "right" },
                self.rows
            ));
        }
        if wanted == 0 {
            return Ok(Vec::new());
        }
        // spread the pins over the room that there is, but no wider than the lines' share of a column
        let share = layout.width / self.rows as Nm / pitch;
        let stride = (places.len() / wanted).min(share.max(1) as usize).max(1);
        Ok((1..=wanted).map(|lane| places[lane * stride - 1]).collect())
    }

    /// Tails: each row's tail jogs below its band to its lane and runs down to the bottom edge, where its pin is labelled.
    fn tails(&self, top: &mut Drawing, placing: &Placing, slots: &[Slot]) -> Result<Vec<Rect>, String> {
        let layout = placing.layout;
        let jog_top = layout.band_metal - MET2_SPACE.value;
        let jog = (jog_top - MET2_WIDTH.value, jog_top);
        let mut pins = vec![Rect::new(0, 0, 0, 0); self.followers];
        let sides = [self.lanes(layout, Side::Right)?, self.lanes(layout, Side::Left)?];
        for slot in slots {
            let origin = placing.at(slot);
            let tail = layout.tail.moved(origin);
            if slot.row == 0 {
                pins[slot.index] = Rect::new(tail.x0, 0, tail.x1, PIN_LENGTH);
                continue;
            }
            let lanes = &sides[slot.column % 2];
            let lane = origin.x + lanes[slot.row - 1];
            let half = MET2_WIDTH.value / 2;
            let level = (origin.y + jog.0, origin.y + jog.1);
            top.add(Layer::Met2, Rect::new(tail.x0.min(lane - half), level.0, tail.x1.max(lane + half), level.1));
            top.add(Layer::Met2, Rect::new(lane - half, 0, lane + half, level.1));
            pins[slot.index] = Rect::new(lane - half, 0, lane + half, PIN_LENGTH);
        }
        for (index, pin) in pins.iter().enumerate() {
            top.label(&format!("TAIL{index}"), Layer::Met2, *pin);
        }
        Ok(pins)
    }
}

/// The strip under a row of heads is two met1.1 widths high.
const STRIP_HEIGHT: Nm = 2 * MET1_WIDTH.value;

/// The strip of metal 1 under a row of heads, from the bottom of its two tracks to the top.
///
/// The strip keeps met1.2 below the lowest metal 1 that reaches into the heads' band, not below the
/// heads alone, because the vias' pads on a narrow resistor's heads are taller than the heads. Metal 1
/// below the heads that leaves the strip no room is refused.
fn strip_under(heads: &[Rect], metal: &[Rect]) -> Result<(Nm, Nm), String> {
    let band = heads.iter().map(|head| (head.y0, head.y1)).reduce(|total, each| (total.0.min(each.0), total.1.max(each.1))).ok_or("the follower has no ladder heads")?;
    let lowest = metal.iter().filter(|rect| rect.y0 < band.1 && band.0 < rect.y1).map(|rect| rect.y0).fold(band.0, Nm::min);
    let top = lowest - MET1_SPACE.value;
    let strip = (top - STRIP_HEIGHT, top);
    if let Some(rect) = metal.iter().find(|rect| rect.y0 < strip.1 + MET1_SPACE.value && strip.0 - MET1_SPACE.value < rect.y1) {
        return Err(format!("the follower's metal 1 at {} um leaves no room for the strip under the ladder's heads ({})", microns(rect.y0), MET1_SPACE.name));
    }
    Ok(strip)
}

impl Generator for EdgeArray {
    fn name(&self) -> String {
        self.name.clone().unwrap_or_else(|| format!("edge_array_{}_r{}_{}", self.followers, self.rows, self.follower.name()))
    }

    fn ports(&self) -> Vec<Port> {
        EdgeArray::ports(self)
    }

    /// The followers chained from L0 to LN in tap order, from the description alone.
    fn netlist(&self) -> Subcircuit {
        let follower = self.follower.netlist();
        let mut netlist = Subcircuit::new(&self.name(), &self.ports());
        netlist.uses(&follower);
        for index in 0..self.followers {
            let low = if index == 0 { "L0".to_string() } else { format!("ladder{index}") };
            let high = if index + 1 == self.followers { "LN".to_string() } else { format!("ladder{}", index + 1) };
            let tail = format!("TAIL{index}");
            netlist.add(&format!("x{index}"), &[&low, &high, "OUT", &tail, "VDD", "VSS"], &follower.name, &[]);
        }
        netlist
    }

    fn drawing(&self) -> Result<Drawing, String> {
        let layout = self.follower.layout()?;
        let placing = Placing { layout: &layout, pitch: Self::row_pitch(&layout) };
        let slots = self.slots();
        let mut top = Drawing::new(&self.name());
        for slot in &slots {
            top.place(&layout.drawing, placing.at(slot))?;
        }
        let strip = placing.strip(&slots)?;
        placing.ladder_links(&mut top, &slots, strip)?;
        let (straps, left_edge) = placing.row_joins(&mut top, &slots);
        let right_edge = self.columns() as Nm * layout.width;
        let (l0, ln) = placing.ladder_ends(&mut top, &slots, strip, left_edge, right_edge);
        let pins = self.tails(&mut top, &placing, &slots)?;

        // ports
        top.label("L0", Layer::Met1, Rect::new(left_edge, l0.y0, left_edge + PIN_LENGTH, l0.y1));
        top.label("LN", Layer::Met1, Rect::new(right_edge - PIN_LENGTH, ln.y0, right_edge, ln.y1));
        for (name, strap) in ["OUT", "VSS", "VDD"].iter().zip(&straps) {
            top.label(name, Layer::Met2, Rect::new(strap.x0, strap.y0, strap.x1, strap.y0 + via_landing(Point::new(0, 0)).height()));
        }
        if pins.windows(2).any(|pair| pair[0].x1 + MET2_SPACE.value > pair[1].x0) {
            return Err(format!("the tail pins along the bottom edge fall out of the lines' order ({} um pitch of columns)", microns(layout.width)));
        }
        top.at_origin()
    }
}

/// The metal 1 strip under the bottom row's heads, where the ladder hops between heads.
#[derive(Clone, Copy, Debug)]
struct Strip {
    low: Nm,
    high: Nm,
}

impl Strip {
    /// A head's drop to the strip's bottom.
    fn drop(&self, top: &mut Drawing, head: Rect) {
        top.add(Layer::Met1, Rect::new(head.x0, self.low, head.x1, head.y0));
    }

    fn hop(&self, top: &mut Drawing, from: Rect, to: Rect) {
        self.drop(top, from);
        self.drop(top, to);
        top.add(Layer::Met1, Rect::new(from.x0.min(to.x0), self.low, from.x1.max(to.x1), self.high));
    }

    fn raised(&self, by: Nm) -> Strip {
        Strip { low: self.low + by, high: self.high + by }
    }
}

/// The followers' places: column by the follower's width and row by the row pitch.
struct Placing<'a> {
    layout: &'a FollowerLayout,
    pitch: Nm,
}

impl Placing<'_> {
    fn at(&self, slot: &Slot) -> Point {
        Point::new(slot.column as Nm * self.layout.width, slot.row as Nm * self.pitch)
    }

    fn head(&self, slot: &Slot, side: Side) -> Rect {
        self.layout.heads[side.index()].moved(self.at(slot))
    }

    fn link(&self, slot: &Slot, side: Side) -> Point {
        self.layout.links[side.index()] + self.at(slot)
    }

    /// The strip under the bottom row's heads, clear of the link vias' pads in that row.
    fn strip(&self, slots: &[Slot]) -> Result<Strip, String> {
        let pads: Vec<Rect> = slots
            .windows(2)
            .filter(|pair| pair[0].column == pair[1].column)
            .flat_map(|pair| pair.iter().filter(|slot| slot.row == 0).map(move |slot| via_pad(self.link(slot, pair[0].leaves()))))
            .collect();
        let mut metal = self.layout.drawing.flat(Layer::Met1);
        metal.extend(pads);
        let (low, high) = strip_under(&self.layout.heads, &metal)?;
        Ok(Strip { low, high })
    }

    /// Ladder links in tap order.
    fn ladder_links(&self, top: &mut Drawing, slots: &[Slot], strip: Strip) -> Result<(), String> {
        for pair in slots.windows(2) {
            let (before, after) = (&pair[0], &pair[1]);
            let side = before.leaves();
            if before.column == after.column {
                let (low, high) = (self.link(before, side), self.link(after, side));
                for end in [low, high] {
                    crate::contacts::via(top, end);
                }
                top.add(Layer::Met2, via_landing(low).union(&via_landing(high)));
            } else if before.row == after.row && side == Side::Right && after.enters == Side::Left {
                let (from, to) = (self.head(before, Side::Right), self.head(after, Side::Left));
                top.add(Layer::Met1, Rect::new(from.x1, from.y0.max(to.y0), to.x0, from.y1.min(to.y1)));
            } else if before.row == 0 && after.row == 0 {
                strip.hop(top, self.head(before, side), self.head(after, after.enters));
            } else {
                return Err(format!("followers {} and {} meet neither at a column's end nor along the bottom row", before.index, after.index));
            }
        }
        Ok(())
    }

    /// Joins of the rows at the left end: output, ground and supply each on a metal 2 strap.
    /// Returns the straps and the array's left edge.
    fn row_joins(&self, top: &mut Drawing, slots: &[Slot]) -> (Vec<Rect>, Nm) {
        let layout = self.layout;
        let strap_width = VIA.value + 2 * MET2_ENCLOSES_VIA.value;
        let rows_used = slots.iter().filter(|slot| slot.column == 0).map(|slot| slot.row).max().unwrap_or(0) as Nm;
        let mut straps = Vec::new();
        let mut left_edge = 0;
        for (place, rail) in [layout.out, layout.vss, layout.vdd].iter().enumerate() {
            let x1 = -(place as Nm) * (strap_width + MET2_SPACE.value) - MET2_SPACE.value;
            let x = x1 - strap_width / 2;
            let level = rail.centre().y;
            let mut ends = Vec::new();
            for row in 0..=rows_used {
                let y = snap_down(level + row * self.pitch);
                top.add(Layer::Met1, Rect::new(x, rail.y0 + row * self.pitch, 0, rail.y1 + row * self.pitch));
                let (lower, _) = crate::contacts::via(top, Point::new(x, y));
                left_edge = left_edge.min(lower.x0);
                ends.push(via_landing(Point::new(x, y)));
            }
            let strap = ends.iter().skip(1).fold(ends[0], |total, end| total.union(end));
            top.add(Layer::Met2, strap);
            straps.push(strap);
        }
        let left_edge = straps.iter().map(|strap| strap.x0).fold(left_edge, Nm::min);
        (straps, left_edge)
    }

    /// Ladder ends: L0 to the left edge and LN to the right edge, on metal 1.
    fn ladder_ends(&self, top: &mut Drawing, slots: &[Slot], strip: Strip, left_edge: Nm, right_edge: Nm) -> (Rect, Rect) {
        let (first, last) = (slots[0], slots[slots.len() - 1]);
        let l0 = match first.enters {
            Side::Left => {
                let entry = self.head(&first, Side::Left);
                Rect::new(left_edge, entry.y0, entry.x0, entry.y1)
            }
            Side::Right => {
                let entry = self.head(&first, Side::Right);
                strip.drop(top, entry);
                Rect::new(left_edge, strip.low, entry.x1, strip.high)
            }
        };
        top.add(Layer::Met1, l0);
        let exit = self.head(&last, last.leaves());
        let ln = if last.leaves() == Side::Right {
            Rect::new(exit.x1, exit.y0, right_edge, exit.y1)
        } else if last.row == 0 {
            strip.drop(top, exit);
            Rect::new(exit.x0, strip.low, right_edge, strip.high)
        } else {
            // a short odd column ends above empty places: down into them and out on the strip of the row below
            let below = strip.raised((last.row as Nm - 1) * self.pitch);
            top.add(Layer::Met1, Rect::new(exit.x0, below.low, exit.x1, exit.y0));
            Rect::new(exit.x0, below.low, right_edge, below.high)
        };
        top.add(Layer::Met1, ln);
        (l0, ln)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // the outer head of a 0.35 um resistor and the pad of a link via on it
    const HEAD: Rect = Rect { x0: 2020, y0: 835, x1: 4110, y1: 1065 };
    const PAD: Rect = Rect { x0: 2020, y0: 820, x1: 2340, y1: 1080 };

    #[test]
    fn strip_clears_the_heads() {
        let strip = strip_under(&[HEAD], &[HEAD]).unwrap();
        assert_eq!(strip, (835 - 140 - 280, 835 - 140));
    }

    #[test]
    fn strip_clears_a_pad_taller_than_its_head() {
        let strip = strip_under(&[HEAD], &[HEAD, PAD]).unwrap();
        assert_eq!(strip.1, PAD.y0 - MET1_SPACE.value);
        assert_eq!(strip_under(&[HEAD], &[PAD, HEAD]).unwrap(), strip);
    }

    #[test]
    fn strip_clears_the_lower_head_in_either_order() {
        let lower = HEAD.moved(Point::new(8000, -50));
        assert_eq!(strip_under(&[HEAD, lower], &[]).unwrap().1, 785 - 140);
        assert_eq!(strip_under(&[lower, HEAD], &[]).unwrap().1, 785 - 140);
    }

    #[test]
    fn metal_just_below_the_strip_is_kept_and_closer_is_refused() {
        let strip = strip_under(&[HEAD], &[HEAD]).unwrap();
        let below = Rect::new(0, strip.0 - 140 - 200, 500, strip.0 - 140);
        assert_eq!(strip_under(&[HEAD], &[HEAD, below]).unwrap(), strip);
        let closer = below.moved(Point::new(0, 5));
        let error = strip_under(&[HEAD], &[HEAD, closer]).unwrap_err();
        assert!(error.contains("met1.2"), "{error}");
        let inside = Rect::new(0, strip.0, 500, strip.1);
        assert!(strip_under(&[HEAD], &[inside, HEAD]).unwrap_err().contains("met1.2"));
    }

    #[test]
    fn strip_without_heads_is_refused() {
        assert!(strip_under(&[], &[PAD]).is_err());
    }
}
