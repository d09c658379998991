use serde::Deserialize;

use crate::blocks::pixel::Pixel;
use crate::drawing::Drawing;
use crate::geometry::{Point, Rect};
use crate::netlist::Subcircuit;
use crate::primitives::tiled::TiledArray;
use crate::r#abstract::{Direction, Port};
use crate::tech::Layer;
use crate::cell::Generator;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ColumnDescription {
    pub name: Option<String>,
    /// The pixel cell of the description that the column repeats.
    pub pixel: String,
    pub pixels: usize,
}

pub struct Column {
    pub name: Option<String>,
    pub pixel: Pixel,
    /// The pixel's drawing, as the build drew it once.
    pub tile: Drawing,
    pub pixels: usize,
}

impl Column {
    pub fn from_description(description: &ColumnDescription, pixel: &Pixel, tile: &Drawing) -> Result<Column, String> {
        if description.pixels < 2 {
            return Err(format!("column: {} pixels, at least 2 are needed", description.pixels));
        }
        Ok(Column { name: description.name.clone(), pixel: pixel.clone(), tile: tile.clone(), pixels: description.pixels })
    }

    pub fn drawing(&self, name: &str) -> Result<Drawing, String> {
        let tile = &self.tile;
        let bounds = tile.bounds().expect("the pixel has shapes");
        let pitch = bounds.width();
        let mut column = TiledArray { count: self.pixels, pitch }.draw(name, tile)?;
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
        Ok(column)
    }
}

impl Generator for Column {
    fn name(&self) -> String {
        self.name.clone().unwrap_or_else(|| format!("column_{}_{}", self.pixels, self.pixel.name()))
    }

    /// The ladder ends, the pixel's OUT and supplies, and one PH a pixel.
    fn ports(&self) -> Vec<Port> {
        let pixel = Pixel::ports();
        let of_pixel = |name: &str| pixel.iter().find(|port| port.name == name).expect("the pixel declares it").clone();
        let mut ports = vec![Port::signal("V0", Direction::Input), Port::signal("VN", Direction::Input), of_pixel("OUT")];
        ports.extend((0..self.pixels).map(|index| Port::signal(&format!("PH{index}"), of_pixel("PH").direction)));
        ports.extend([of_pixel("VDD"), of_pixel("VSS")]);
        ports
    }

    /// The netlist half: the pixels chained from V0 to VN, built from the description alone.
    fn netlist(&self) -> Subcircuit {
        let pixel = self.pixel.name();
        let mut column = Subcircuit::new(&self.name(), &self.ports());
        column.uses(&self.pixel.netlist());
        for index in 0..self.pixels {
            let low = if index == 0 { "V0".to_string() } else { format!("ladder{index}") };
            let high = if index + 1 == self.pixels { "VN".to_string() } else { format!("ladder{}", index + 1) };
            let photo = format!("PH{index}");
            column.add(&format!("x{index}"), &[&low, &high, "OUT", &photo, "VDD", "VSS"], &pixel, &[]);
        }
        column
    }

    fn drawing(&self) -> Result<Drawing, String> {
        Column::drawing(self, &self.name())
    }
}
