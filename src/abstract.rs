use std::path::Path;

use lef21::{LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape};

use crate::drawing::Drawing;
use crate::geometry::{Nm, Rect};
use crate::spacing::intersection;
use crate::tech::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Use {
    Signal,
    Power,
    Ground,
}

/// Which way a port's metal runs from one edge of the cell to the other, so that copies placed
/// side by side join it by abutment.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Run {
    /// bottom edge to top edge, a line along a column of copies
    Vertical,
    /// left edge to right edge, a line along a row of copies
    Horizontal,
    /// both ways, so that every copy of an array shares it
    Both,
}

/// A port of a cell, declared once: the netlist, the labels and the LEF all read it.
#[derive(Clone, Debug, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub usage: Use,
    /// The name that an array gives this port's copies in place of its own, so that copy i, j of
    /// a receptor's base B becomes PH_i_j.
    pub array_name: Option<String>,
    /// Set where the port's metal runs edge to edge.
    pub run: Option<Run>,
    /// The port is the net of the cell's outermost well.
    pub well: bool,
    /// The copy of an array's cell that the port is named for, by column and row. A line is named
    /// for its first copy.
    pub copy: Option<(usize, usize)>,
}

impl Port {
    pub fn new(name: &str, direction: Direction, usage: Use) -> Port {
        Port { name: name.to_string(), direction, usage, array_name: None, run: None, well: false, copy: None }
    }

    pub fn arrayed_as(self, name: &str) -> Port {
        Port { array_name: Some(name.to_string()), ..self }
    }

    pub fn running(self, run: Run) -> Port {
        Port { run: Some(run), ..self }
    }

    pub fn of_well(self) -> Port {
        Port { well: true, ..self }
    }

    pub fn of_copy(self, column: usize, row: usize) -> Port {
        Port { copy: Some((column, row)), ..self }
    }

    pub fn signal(name: &str, direction: Direction) -> Port {
        Port::new(name, direction, Use::Signal)
    }
}

fn decimal(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3)
}

fn point(x: Nm, y: Nm) -> LefPoint {
    LefPoint::new(decimal(x), decimal(y))
}

fn rect(shape: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(point(shape.x0, shape.y0), point(shape.x1, shape.y1)))
}

/// The routing layers of the kit's technology LEF, with the layer that the drawing has for each.
const ROUTING_LAYERS: [(&str, Option<Layer>); 6] = [
    ("li1", Some(Layer::Li)),
    ("met1", Some(Layer::Met1)),
    ("met2", Some(Layer::Met2)),
    ("met3", Some(Layer::Met3)),
    ("met4", None),
    ("met5", None),
];

/// The light windows of a drawing: every pnp's base well, where the PNP marker lies on the nwell.
pub fn windows(drawing: &Drawing) -> Vec<Rect> {
    let wells = drawing.flat(Layer::Nwell);
    let mut found: Vec<Rect> = Vec::new();
    for marker in drawing.flat(Layer::PnpId) {
        for well in &wells {
            let window = intersection(&marker, well);
            if !window.is_empty() && !found.contains(&window) {
                found.push(window);
            }
        }
    }
    found
}

/// The abstract of a drawing: its box, a pin for every labelled port, and every other metal and
/// every light window as an obstruction.
pub fn abstract_of(drawing: &Drawing, ports: &[Port]) -> Result<LefLibrary, String> {
    let bounds = drawing.bounds().ok_or_else(|| format!("{} has no shapes", drawing.name))?;
    if let Some(label) = drawing.labels.iter().find(|label| !ports.iter().any(|port| port.name == label.text)) {
        return Err(format!("{} labels {}, which is none of its ports", drawing.name, label.text));
    }
    let mut pins = Vec::new();
    for port in ports {
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for label in drawing.labels.iter().filter(|label| label.text == port.name) {
            let name = label.layer.lef_name().ok_or_else(|| format!("{} is labelled on no routing layer", port.name))?;
            let shape = label.shape;
            match layers.iter_mut().find(|layer| layer.layer_name == name) {
                Some(layer) => layer.geometries.push(rect(&shape)),
                None => layers.push(LefLayerGeometries { layer_name: name.to_string(), geometries: vec![rect(&shape)], ..Default::default() }),
            }
        }
        if layers.is_empty() {
            return Err(format!("{} has no label for the port {}", drawing.name, port.name));
        }
        pins.push(LefPin {
            name: port.name.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(match port.direction {
                Direction::Input => LefPinDirection::Input,
                Direction::Output => LefPinDirection::Output { tristate: false },
                Direction::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match port.usage {
                Use::Signal => LefPinUse::Signal,
                Use::Power => LefPinUse::Power,
                Use::Ground => LefPinUse::Ground,
            }),
            ..Default::default()
        });
    }

    // the windows are kept dark on every routing layer, since the fill blocks stop only the fill
    let windows = windows(drawing);
    let mut obstructions: Vec<LefLayerGeometries> = Vec::new();
    for (name, layer) in ROUTING_LAYERS {
        let drawn = layer.map(|layer| drawing.flat(layer)).unwrap_or_default();
        let shapes: Vec<LefGeometry> = drawn.iter().chain(&windows).map(rect).collect();
        if !shapes.is_empty() {
            obstructions.push(LefLayerGeometries { layer_name: name.to_string(), geometries: shapes, ..Default::default() });
        }
    }

    let lefmacro = LefMacro {
        name: drawing.name.clone(),
        class: Some(LefMacroClass::Block { tp: None }),
        foreign: Some(LefForeign { cell_name: drawing.name.clone(), pt: Some(point(0, 0)), orient: Default::default() }),
        origin: Some(point(-bounds.x0, -bounds.y0)),
        size: Some((decimal(bounds.width()), decimal(bounds.height()))),
        pins,
        obs: obstructions,
        ..Default::default()
    };
    Ok(LefLibrary { macros: vec![lefmacro], version: Some(LefDecimal::new(58, 1)), ..Default::default() })
}

pub fn write_lef(library: &LefLibrary, path: &Path, generator: &str) -> Result<(), String> {
    let text = mend_macro_lines(&library.to_string().map_err(|error| format!("{}: {:?}", path.display(), error))?);
    std::fs::write(path, format!("# generated by {generator}, do not edit\n{text}")).map_err(|error| format!("{}: {error}", path.display()))
}

/// lef21 ends the MACRO statement with a semicolon, which the LEF grammar does not allow. The
/// parser of OpenROAD refuses the whole file on it (LEFPARS-1), so the semicolon is dropped here.
pub fn mend_macro_lines(text: &str) -> String {
    let mut mended = String::with_capacity(text.len());
    for line in text.split_inclusive('\n') {
        let body = line.trim_end();
        match body.strip_prefix("MACRO ").and_then(|rest| rest.trim_end().strip_suffix(';')) {
            Some(name) => {
                mended.push_str("MACRO ");
                mended.push_str(name.trim_end());
                mended.push('\n');
            }
            None => mended.push_str(line),
        }
    }
    mended
}

#[cfg(test)]
mod tests {
    use super::{abstract_of, mend_macro_lines, windows, Direction, Port};
    use crate::drawing::Drawing;
    use crate::geometry::{Point, Rect};
    use crate::tech::Layer;

    fn well(drawing: &mut Drawing, well: Rect, marker: Rect) {
        drawing.add(Layer::Nwell, well);
        drawing.add(Layer::PnpId, marker);
    }

    fn obstructed(drawing: &Drawing) -> Vec<(String, Vec<String>)> {
        let library = abstract_of(drawing, &[Port::signal("A", Direction::Input)]).unwrap();
        library.macros[0]
            .obs
            .iter()
            .map(|layer| (layer.layer_name.clone(), layer.geometries.iter().map(|shape| format!("{shape:?}")).collect()))
            .collect()
    }

    fn labelled(name: &str) -> Drawing {
        let mut drawing = Drawing::new(name);
        let pin = Rect::new(0, 0, 500, 230);
        drawing.add(Layer::Met1, pin);
        drawing.label("A", Layer::Met1, pin);
        drawing
    }

    #[test]
    fn window_is_where_the_marker_meets_the_well() {
        let mut drawing = Drawing::new("cell");
        well(&mut drawing, Rect::new(0, 0, 5000, 4000), Rect::new(-100, 500, 6000, 4000));
        drawing.add(Layer::Nwell, Rect::new(8000, 0, 9000, 1000));
        assert_eq!(windows(&drawing), vec![Rect::new(0, 500, 5000, 4000)]);
    }

    #[test]
    fn windows_of_placed_cells_are_found() {
        let mut pnp = Drawing::new("pnp");
        well(&mut pnp, Rect::new(0, 0, 1000, 800), Rect::new(0, 0, 1000, 800));
        let mut array = Drawing::new("array");
        array.place(&pnp, Point::new(0, 0)).unwrap();
        array.place(&pnp, Point::new(3000, 0)).unwrap();
        assert_eq!(windows(&array), vec![Rect::new(0, 0, 1000, 800), Rect::new(3000, 0, 4000, 800)]);
    }

    #[test]
    fn window_is_obstructed_on_every_routing_layer() {
        let mut drawing = labelled("cell");
        well(&mut drawing, Rect::new(1000, 0, 3000, 2000), Rect::new(1000, 0, 3000, 2000));
        let window = format!("{:?}", super::rect(&Rect::new(1000, 0, 3000, 2000)));
        let found = obstructed(&drawing);
        let layers: Vec<&str> = found.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(layers, ["li1", "met1", "met2", "met3", "met4", "met5"]);
        for (name, shapes) in &found {
            let expected = if name == "met1" { 2 } else { 1 };
            assert_eq!(shapes.len(), expected, "{name}");
            assert_eq!(shapes.last(), Some(&window), "{name}");
        }
    }

    #[test]
    fn no_window_adds_no_obstruction() {
        let mut drawing = labelled("cell");
        drawing.add(Layer::Nwell, Rect::new(1000, 0, 3000, 2000));
        let found = obstructed(&drawing);
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].0, "met1");
        assert_eq!(found[0].1.len(), 1);
    }

    #[test]
    fn macro_line_loses_its_semicolon() {
        let written = "VERSION 5.8 ; \nMACRO pixel ; \n    CLASS BLOCK  ;\nEND pixel \n";
        assert_eq!(mend_macro_lines(written), "VERSION 5.8 ; \nMACRO pixel\n    CLASS BLOCK  ;\nEND pixel \n");
    }

    #[test]
    fn other_lines_are_kept() {
        let written = "    PIN MACRO ;\nMACRO column\n";
        assert_eq!(mend_macro_lines(written), written);
    }
}
