use std::any::Any;

use lef21::LefLibrary;

use crate::drawing::Drawing;
use crate::geometry::{microns, Nm, Point, GRID};
use crate::netlist::Subcircuit;
use crate::r#abstract::{abstract_of, Port};

/// A cell ready to be written: its netlist (none for a test structure), drawing, ports and abstract.
#[derive(Clone, Debug)]
pub struct Built {
    pub name: String,
    pub netlist: Option<Subcircuit>,
    pub drawing: Drawing,
    pub ports: Vec<Port>,
    pub lef: Option<LefLibrary>,
}

/// A library cell: one generator's two halves, built from its own parameters.
pub trait Generator: Any {
    fn name(&self) -> String;
    fn ports(&self) -> Vec<Port>;
    fn netlist(&self) -> Subcircuit;
    fn drawing(&self) -> Result<Drawing, String>;

    /// The cell drawn once and checked whole: its name, its grid and its labels against its ports.
    fn built(&self) -> Result<Built, String> {
        let name = self.name();
        check_cell_name(&name)?;
        let drawing = self.drawing().map_err(|error| format!("{name}: {error}"))?;
        check_grid(&name, &drawing)?;
        let ports = self.ports();
        let lef = abstract_of(&drawing, &ports)?;
        Ok(Built { name, netlist: Some(self.netlist()), drawing, ports, lef: Some(lef) })
    }
}

/// A cell name begins with a letter and holds only letters, digits and underscores, so GDS, SPICE and LEF all take it.
pub fn check_cell_name(name: &str) -> Result<(), String> {
    let mut letters = name.chars();
    let leading = letters.next().is_some_and(|letter| letter.is_ascii_alphabetic());
    if !leading || !letters.all(|letter| letter.is_ascii_alphanumeric() || letter == '_') {
        return Err(format!("{name:?}: a cell name begins with a letter and holds only letters, digits and underscores"));
    }
    Ok(())
}

/// Every shape, pin shape and placement of the cell and of the cells it places lies on the 5 nm
/// manufacturing grid. A label's text point is not drawn on a mask and may fall between grid points.
pub fn check_grid(name: &str, drawing: &Drawing) -> Result<(), String> {
    let on = |point: Point| point.x % GRID == 0 && point.y % GRID == 0;
    if let Some((layer, rect)) = drawing.shapes.iter().find(|(_, rect)| !rect.on_grid()) {
        return Err(format!("{name}: a {layer:?} shape at {rect:?} is off the 5 nm grid"));
    }
    if let Some(label) = drawing.labels.iter().find(|label| !label.shape.on_grid()) {
        return Err(format!("{name}: the label {} at {:?} is off the 5 nm grid", label.text, label.shape));
    }
    if let Some(instance) = drawing.instances.iter().find(|instance| !on(instance.at)) {
        return Err(format!("{name}: {} is placed at {:?}, off the 5 nm grid", instance.cell, instance.at));
    }
    drawing.children.values().try_for_each(|child| check_grid(name, child))
}

/// A library cell's name from a length, with p for the decimal point (4.8 um is 4p8).
pub fn name_number(value: Nm) -> String {
    microns(value).replace('.', "p")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::Rect;
    use crate::r#abstract::Direction;
    use crate::tech::Layer;

    struct Plate {
        rect: Rect,
        label: &'static str,
    }

    impl Generator for Plate {
        fn name(&self) -> String {
            "plate".into()
        }

        fn ports(&self) -> Vec<Port> {
            vec![Port::signal("A", Direction::Inout)]
        }

        fn netlist(&self) -> Subcircuit {
            Subcircuit::new("plate", &self.ports())
        }

        fn drawing(&self) -> Result<Drawing, String> {
            let mut drawing = Drawing::new("plate");
            drawing.add(Layer::Met1, self.rect);
            drawing.label(self.label, Layer::Met1, Rect::new(0, 0, 500, 500));
            Ok(drawing)
        }
    }

    #[test]
    fn a_shape_on_the_grid_is_built() {
        let built = Plate { rect: Rect::new(0, 0, 1005, 505), label: "A" }.built().unwrap();
        assert!(built.lef.is_some());
    }

    #[test]
    fn a_shape_one_nanometre_off_the_grid_is_refused() {
        for rect in [Rect::new(0, 0, 1006, 500), Rect::new(1, 0, 1000, 500), Rect::new(0, 0, 1000, 504), Rect::new(0, -1, 1000, 500)] {
            let error = Plate { rect, label: "A" }.built().unwrap_err();
            assert!(error.contains("off the 5 nm grid"), "{error}");
        }
    }

    #[test]
    fn a_label_or_a_placement_off_the_grid_is_refused() {
        let mut drawing = Plate { rect: Rect::new(0, 0, 1000, 500), label: "A" }.drawing().unwrap();
        assert!(check_grid("plate", &drawing).is_ok());
        drawing.labels[0].at.x += 1;
        assert!(check_grid("plate", &drawing).is_ok());
        drawing.labels[0].shape.x1 += 1;
        assert!(check_grid("plate", &drawing).unwrap_err().contains("the label A"));

        let child = Plate { rect: Rect::new(0, 0, 1000, 502), label: "A" }.drawing().unwrap();
        let mut parent = Drawing::new("parent");
        parent.place(&child, Point::new(0, 0)).unwrap();
        assert!(check_grid("parent", &parent).unwrap_err().contains("Met1 shape"));
        let mut parent = Drawing::new("parent");
        parent.place(&Plate { rect: Rect::new(0, 0, 1000, 500), label: "A" }.drawing().unwrap(), Point::new(3, 0)).unwrap();
        assert!(check_grid("parent", &parent).unwrap_err().contains("off the 5 nm grid"));
    }

    #[test]
    fn a_label_of_no_port_is_refused_while_building() {
        let error = Plate { rect: Rect::new(0, 0, 1000, 500), label: "B" }.built().unwrap_err();
        assert!(error.contains("labels B, which is none of its ports"), "{error}");
    }
}
