use serde::Deserialize;

use crate::devices::pnp::Pnp;
use crate::drawing::Drawing;
use crate::geometry::{nanometres, snap_up, Nm, Point, Rect};
use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port, Use};
use crate::tech::*;
use crate::cell::{name_number, Generator};

/// The line that a receptor's emitter joins.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum ReceptorAxis {
    /// The vertical line X, on metal 2.
    X,
    /// The horizontal line Y, on metal 3.
    Y,
}

impl ReceptorAxis {
    pub fn letter(self) -> &'static str {
        match self {
            ReceptorAxis::X => "x",
            ReceptorAxis::Y => "y",
        }
    }
}

/// A receptor table of a description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ReceptorDescription {
    pub name: Option<String>,
    /// x (the emitter on X) or y (the emitter on Y)
    pub axis: String,
    #[serde(default)]
    pub window: f64,
    pub window_x: Option<f64>,
}

/// A pnp alone in its collector ring, crossed by the vertical line X on metal 2 and the horizontal
/// line Y on metal 3. Its emitter joins one line and the other passes through.
#[derive(Clone, Debug)]
pub struct ReceptorCell {
    pub name: Option<String>,
    pub axis: ReceptorAxis,
    pub pnp: Pnp,
}

#[derive(Clone, Debug)]
pub struct ReceptorLayout {
    pub drawing: Drawing,
    pub well: Rect,
    /// The cell's box: the well and half of nwell.2a on every side.
    pub outline: Rect,
    pub x_line: Rect,
    pub y_line: Rect,
}

/// The Y line is wide enough to enclose a via 2 by met3.4.
pub fn y_line_width() -> Nm {
    MET3_WIDTH.value.max(VIA2.value + 2 * MET3_ENCLOSES_VIA2.value)
}

impl ReceptorCell {
    pub fn from_description(description: &ReceptorDescription) -> Result<ReceptorCell, String> {
        let axis = match description.axis.as_str() {
            "x" => ReceptorAxis::X,
            "y" => ReceptorAxis::Y,
            other => return Err(format!("receptor: axis {other:?} is neither x (the emitter on the vertical line X) nor y (the emitter on the horizontal line Y)")),
        };
        let window = nanometres("receptor window", description.window)?;
        let window_x = match description.window_x {
            Some(along) => nanometres("receptor window_x", along)?,
            None => window,
        };
        let pnp = Pnp { window, window_x };
        pnp.check()?;
        Ok(ReceptorCell { name: description.name.clone(), axis, pnp })
    }

    pub fn draw(&self, name: &str) -> Result<ReceptorLayout, String> {
        self.pnp.check()?;
        let (pnp, ring, collector) = self.pnp.draw_collected(name)?;
        let mut drawing = pnp.drawing;
        let well = pnp.well;
        // copies abutted on the outline keep nwell.2a between their wells
        let outline = well.grow(snap_up(NWELL_SPACE.value / 2));

        // the metal blocks cover the whole outline, so that they meet across abutted copies
        drawing.shapes.retain(|(layer, _)| !METAL_FILL_BLOCKS.contains(layer));
        for layer in METAL_FILL_BLOCKS {
            drawing.add(layer, outline);
        }

        // lines over the ring's left and bottom sides
        let (left, bottom) = (ring.sides[2], ring.sides[0]);
        let x_from = left.centre().x - MET2_WIDTH.value / 2;
        let x_line = Rect::new(x_from, outline.y0, x_from + MET2_WIDTH.value, outline.y1);
        let y_from = bottom.centre().y - y_line_width() / 2;
        let y_line = Rect::new(outline.x0, y_from, outline.x1, y_from + y_line_width());
        drawing.add(Layer::Met2, x_line);
        drawing.add(Layer::Met3, y_line);

        // the emitter drops on metal 2 straight out of the well to the Y line's centre
        let emitter = pnp.emitter.centre();
        let drop = Point::new(emitter.x, y_line.centre().y);
        let half = MET2_WIDTH.value / 2;
        match self.axis {
            ReceptorAxis::X => {
                drawing.add(Layer::Met2, Rect::new(drop.x - half, drop.y - half, drop.x + half, emitter.y));
                drawing.add(Layer::Met2, Rect::new(x_line.x0, drop.y - half, drop.x + half, drop.y + half));
            }
            ReceptorAxis::Y => {
                drawing.add(Layer::Met2, Rect::new(drop.x - half, drop.y, drop.x + half, emitter.y));
                crate::contacts::via2(&mut drawing, drop);
            }
        }

        drawing.label("X", Layer::Met2, x_line);
        drawing.label("Y", Layer::Met3, y_line);
        drawing.label("B", Layer::Met1, pnp.base_metal);
        drawing.label("C", Layer::Met1, collector);
        Ok(ReceptorLayout { drawing, well, outline, x_line, y_line })
    }
}

impl Generator for ReceptorCell {
    fn name(&self) -> String {
        let window = name_number(self.pnp.window);
        let axis = self.axis.letter();
        let name = if self.pnp.window_x == self.pnp.window {
            format!("receptor_{axis}_window{window}")
        } else {
            format!("receptor_{axis}_window{window}_x{}", name_number(self.pnp.window_x))
        };
        self.name.clone().unwrap_or(name)
    }

    fn ports(&self) -> Vec<Port> {
        use crate::r#abstract::Run;
        vec![
            Port::signal("X", Direction::Inout).running(Run::Vertical),
            Port::signal("Y", Direction::Inout).running(Run::Horizontal),
            Port::signal("B", Direction::Input).arrayed_as("PH"),
            Port::new("C", Direction::Inout, Use::Ground),
        ]
    }

    fn netlist(&self) -> Subcircuit {
        let mut cell = Subcircuit::new(&self.name(), &self.ports());
        let emitter = match self.axis {
            ReceptorAxis::X => "X",
            ReceptorAxis::Y => "Y",
        };
        cell.add("xq1", &["C", "B", emitter], PNP, &[]);
        cell
    }

    fn drawing(&self) -> Result<Drawing, String> {
        Ok(self.draw(&self.name())?.drawing)
    }
}
