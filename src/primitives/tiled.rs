use serde::Deserialize;

use crate::netlist::Subcircuit;
use crate::r#abstract::Port;
use crate::{Built, Generator};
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

/// An array table of a description: copies of another cell of the description in columns and rows.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArrayDescription {
    pub name: Option<String>,
    /// The cell it repeats, by name.
    pub cell: String,
    pub columns: usize,
    pub rows: usize,
}

/// Copies of a library cell at the least pitch that the rules allow, with implants, wells and markers merged across the tile edges.
#[derive(Clone, Debug)]
pub struct ArrayCell {
    pub name: Option<String>,
    pub inner: Built,
    pub columns: usize,
    pub rows: usize,
}

impl ArrayCell {
    pub fn from_description(description: &ArrayDescription, inner: &Built) -> Result<ArrayCell, String> {
        let _ = (description, inner);
        Err("the array cell is not built yet".into())
    }
}

impl Generator for ArrayCell {
    fn name(&self) -> String {
        self.name.clone().unwrap_or_else(|| format!("array_{}x{}_{}", self.columns, self.rows, self.inner.name))
    }

    fn ports(&self) -> Vec<Port> {
        self.inner.ports.clone()
    }

    fn netlist(&self) -> Subcircuit {
        Subcircuit::new(&self.name(), &self.ports())
    }

    fn drawing(&self) -> Result<Drawing, String> {
        Err("the array cell is not drawn yet".into())
    }
}
