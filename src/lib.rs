pub mod r#abstract;
pub mod blocks;
pub mod devices;
pub mod drawing;
pub mod geometry;
pub mod netlist;
pub mod primitives;
pub mod tech;

use std::path::{Path, PathBuf};

use serde::Deserialize;

use blocks::column::{Column, ColumnDescription};
use blocks::pixel::{Pixel, PixelDescription};
use blocks::ring_case::RingCase;
use drawing::Drawing;
use netlist::Subcircuit;
use r#abstract::PortKind;

pub const GENERATOR: &str = "revealspot-cells";

/// One description file: the pixel, the column built from it, or a ring-check test structure.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Description {
    pub pixel: Option<PixelDescription>,
    pub column: Option<ColumnDescription>,
    pub ring_case: Option<RingCase>,
    /// What a test expects of the structure; the generators do not read it.
    pub expect: Option<toml::Table>,
}

/// A cell ready to be written: its netlist (none for a test structure), drawing and ports.
pub struct Built {
    pub name: String,
    pub netlist: Option<Subcircuit>,
    pub drawing: Drawing,
    pub ports: Vec<PortKind>,
}

pub fn read_description(path: &Path) -> Result<Description, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))
}

/// Every cell of a description, checked whole before anything is written.
pub fn build(description: &Description) -> Result<Vec<Built>, String> {
    let mut built = Vec::new();
    if let Some(case) = &description.ring_case {
        case.check()?;
        built.push(Built { name: case.name.clone(), netlist: None, drawing: case.drawing(), ports: Vec::new() });
    }
    if let Some(pixel_description) = &description.pixel {
        let pixel = Pixel::from_description(pixel_description)?;
        if let Some(column_description) = &description.column {
            Column::check(column_description)?;
        }
        built.push(Built { name: "pixel".into(), netlist: Some(pixel.netlist()), drawing: pixel.drawing("pixel"), ports: Pixel::ports() });
        if let Some(column_description) = &description.column {
            let column = Column { pixel, pixels: column_description.pixels };
            built.push(Built { name: "column".into(), netlist: Some(column.netlist()), drawing: column.drawing("column"), ports: column.ports() });
        }
    } else if description.column.is_some() {
        return Err("a column needs a [pixel] description".into());
    }
    if built.is_empty() {
        return Err("the description holds no [pixel] and no [ring_case]".into());
    }
    for cell in &built {
        if let Some(shape) = cell.drawing.shapes.iter().find(|(_, rect)| !rect.on_grid()) {
            return Err(format!("{}: a {:?} shape at {:?} is off the 5 nm grid", cell.name, shape.0, shape.1));
        }
    }
    Ok(built)
}

/// Writes out/gds, out/spice and out/lef for every cell.
pub fn write(built: &[Built], out: &Path) -> Result<Vec<PathBuf>, String> {
    let mut written = Vec::new();
    for folder in ["gds", "spice", "lef"] {
        std::fs::create_dir_all(out.join(folder)).map_err(|error| format!("{}: {error}", out.join(folder).display()))?;
    }
    for cell in built {
        let gds = out.join("gds").join(format!("{}.gds", cell.name));
        cell.drawing.write_gds(&gds)?;
        written.push(gds);
        if let Some(netlist) = &cell.netlist {
            let spice = out.join("spice").join(format!("{}.spice", cell.name));
            std::fs::write(&spice, netlist.spice(GENERATOR)).map_err(|error| format!("{}: {error}", spice.display()))?;
            written.push(spice);
            let lef = out.join("lef").join(format!("{}.lef", cell.name));
            r#abstract::write_lef(&r#abstract::abstract_of(&cell.drawing, &cell.ports)?, &lef, GENERATOR)?;
            written.push(lef);
        }
    }
    Ok(written)
}
