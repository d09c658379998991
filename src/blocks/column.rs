use serde::Deserialize;

use crate::blocks::pixel::Pixel;
use crate::drawing::Drawing;
use crate::geometry::{Point, Rect};
use crate::netlist::Subcircuit;
use crate::primitives::tiled::TiledArray;
use crate::r#abstract::{Direction, PortKind, Use};
use crate::tech::Layer;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ColumnDescription {
    pub pixels: usize,
}

pub struct Column {
    pub pixel: Pixel,
    pub pixels: usize,
}

impl Column {
    pub fn check(description: &ColumnDescription) -> Result<(), String> {
        if description.pixels < 2 {
            return Err(format!("column: {} pixels, at least 2 are needed", description.pixels));
        }
        Ok(())
    }

    pub fn port_names(&self) -> Vec<String> {
        let mut ports = vec!["V0".to_string(), "VN".to_string(), "OUT".to_string()];
        ports.extend((0..self.pixels).map(|index| format!("PH{index}")));
        ports.extend(["VDD".to_string(), "VSS".to_string()]);
        ports
    }

    pub fn ports(&self) -> Vec<PortKind> {
        self.port_names()
            .into_iter()
            .map(|name| {
                let (direction, usage) = match name.as_str() {
                    "OUT" => (Direction::Output, Use::Signal),
                    "VDD" => (Direction::Inout, Use::Power),
                    "VSS" => (Direction::Inout, Use::Ground),
                    _ => (Direction::Input, Use::Signal),
                };
                PortKind { name, direction, usage }
            })
            .collect()
    }

    /// The netlist half: the pixels chained from V0 to VN, built from the description alone.
    pub fn netlist(&self) -> Subcircuit {
        let names = self.port_names();
        let ports: Vec<&str> = names.iter().map(String::as_str).collect();
        let mut column = Subcircuit::new("column", &ports);
        column.uses(&self.pixel.netlist());
        for index in 0..self.pixels {
            let low = if index == 0 { "V0".to_string() } else { format!("ladder{index}") };
            let high = if index + 1 == self.pixels { "VN".to_string() } else { format!("ladder{}", index + 1) };
            let photo = format!("PH{index}");
            column.add(&format!("x{index}"), &[&low, &high, "OUT", &photo, "VDD", "VSS"], "pixel", &[]);
        }
        column
    }

    pub fn drawing(&self, name: &str) -> Drawing {
        let tile = self.pixel.drawing("pixel");
        let bounds = tile.bounds().expect("the pixel has shapes");
        let pitch = bounds.width();
        let mut column = TiledArray { count: self.pixels, pitch }.draw(name, &tile);
        let shifted = |label: &str, index: usize| -> Rect {
            let found = tile.labels.iter().find(|each| each.text == label).expect("the pixel labels every port");
            found.shape.moved(Point::new(index as i64 * pitch, 0))
        };
        let last = self.pixels - 1;
        column.label("V0", Layer::Met1, shifted("LO", 0));
        column.label("VN", Layer::Met1, shifted("HI", last));
        column.label("OUT", Layer::Met2, shifted("OUT", 0));
        column.label("VDD", Layer::Met1, shifted("VDD", 0));
        column.label("VSS", Layer::Met1, shifted("VSS", 0));
        for index in 0..self.pixels {
            column.label(&format!("PH{index}"), Layer::Met1, shifted("PH", index));
        }
        column
    }
}
