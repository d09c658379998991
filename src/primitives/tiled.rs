use crate::drawing::Drawing;
use crate::geometry::{Nm, Point};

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
