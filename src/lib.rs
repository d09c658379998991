pub mod r#abstract;
pub mod blocks;
pub mod contacts;
pub mod devices;
pub mod drawing;
pub mod geometry;
pub mod netlist;
pub mod primitives;
pub mod ring;
pub mod spacing;
pub mod tech;

use std::path::{Path, PathBuf};

use serde::Deserialize;

use blocks::column::{Column, ColumnDescription};
use blocks::edge_array::{EdgeArray, EdgeArrayDescription};
use blocks::follower::{Follower, FollowerDescription};
use blocks::tile::{TileCell, TileDescription};
use devices::mos::{MosCell, MosDescription, Polarity};
use devices::pnp::{PnpCell, PnpDescription};
use devices::receptor::{ReceptorCell, ReceptorDescription};
use devices::resistor::{ResistorCell, ResistorDescription};
use primitives::diff_pair::{PairCell, PairDescription};
use primitives::guard_ring::{RingCell, RingDescription};
use primitives::ladder::{LadderCell, LadderDescription};
use primitives::mirror::{MirrorCell, MirrorDescription};
use primitives::tiled::{ArrayCell, ArrayTable};
use blocks::pixel::{Pixel, PixelDescription};
use blocks::ring_case::RingCase;
use drawing::Drawing;
use netlist::Subcircuit;
use r#abstract::Port;

pub const GENERATOR: &str = "revealspot-cells";

/// One description file: library cells of the devices, the tile with its followers and edge arrays, the pixel and the column built from it, or a ring-check test structure.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Description {
    #[serde(default)]
    pub nfet: Vec<MosDescription>,
    #[serde(default)]
    pub pfet: Vec<MosDescription>,
    #[serde(default)]
    pub pnp: Vec<PnpDescription>,
    #[serde(default)]
    pub receptor: Vec<ReceptorDescription>,
    #[serde(default)]
    pub resistor: Vec<ResistorDescription>,
    #[serde(default)]
    pub pair: Vec<PairDescription>,
    #[serde(default)]
    pub mirror: Vec<MirrorDescription>,
    #[serde(default)]
    pub ladder: Vec<LadderDescription>,
    #[serde(default)]
    pub ring: Vec<RingDescription>,
    #[serde(default)]
    pub array: Vec<ArrayTable>,
    #[serde(default)]
    pub follower: Vec<FollowerDescription>,
    #[serde(default)]
    pub edge_array: Vec<EdgeArrayDescription>,
    #[serde(default)]
    pub tile: Vec<TileDescription>,
    #[serde(default)]
    pub pixel: Vec<PixelDescription>,
    #[serde(default)]
    pub column: Vec<ColumnDescription>,
    pub ring_case: Option<RingCase>,
    /// What a test expects of the structure; the generators do not read it.
    pub expect: Option<toml::Table>,
}

/// A cell ready to be written: its netlist (none for a test structure), drawing and ports.
#[derive(Clone, Debug)]
pub struct Built {
    pub name: String,
    pub netlist: Option<Subcircuit>,
    pub drawing: Drawing,
    pub ports: Vec<Port>,
}

/// A library cell: one generator's two halves, built from its own parameters.
pub trait Generator {
    fn name(&self) -> String;
    fn ports(&self) -> Vec<Port>;
    fn netlist(&self) -> Subcircuit;
    fn drawing(&self) -> Result<Drawing, String>;

    fn built(&self) -> Result<Built, String> {
        let name = self.name();
        check_cell_name(&name)?;
        let drawing = self.drawing().map_err(|error| format!("{name}: {error}"))?;
        Ok(Built { name, netlist: Some(self.netlist()), drawing, ports: self.ports() })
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

/// A library cell's name from a length, with p for the decimal point (4.8 um is 4p8).
pub fn name_number(value: geometry::Nm) -> String {
    geometry::microns(value).replace('.', "p")
}

pub fn read_description(path: &Path) -> Result<Description, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))
}

/// Every cell of a description, checked whole before anything is written.
pub fn build(description: &Description) -> Result<Vec<Built>, String> {
    let mut built = Vec::new();
    for (polarity, tables) in [(Polarity::N, &description.nfet), (Polarity::P, &description.pfet)] {
        for table in tables {
            built.push(MosCell::from_description(polarity, table)?.built()?);
        }
    }
    for table in &description.pnp {
        built.push(PnpCell::from_description(table)?.built()?);
    }
    for table in &description.receptor {
        built.push(ReceptorCell::from_description(table)?.built()?);
    }
    for table in &description.resistor {
        built.push(ResistorCell::from_description(table)?.built()?);
    }
    for table in &description.pair {
        built.push(PairCell::from_description(table)?.built()?);
    }
    for table in &description.mirror {
        built.push(MirrorCell::from_description(table)?.built()?);
    }
    for table in &description.ladder {
        built.push(LadderCell::from_description(table)?.built()?);
    }
    for table in &description.follower {
        built.push(Follower::from_description(table)?.built()?);
    }
    for table in &description.edge_array {
        built.push(EdgeArray::from_description(table)?.built()?);
    }
    let mut pixels = Vec::new();
    for table in &description.pixel {
        let pixel = Pixel::from_description(table)?;
        built.push(pixel.built()?);
        pixels.push(pixel);
    }
    for table in &description.column {
        let pixel = pixels.iter().find(|pixel| pixel.name() == table.pixel).ok_or_else(|| format!("the column names {}, which no pixel of the description is", table.pixel))?;
        built.push(Column::from_description(table, pixel)?.built()?);
    }

    // rings and arrays are built on cells of the description, in whatever order their cells allow
    let mut waiting: Vec<(Result<&RingDescription, &ArrayTable>, Vec<String>)> = Vec::new();
    for ring in &description.ring {
        waiting.push((Ok(ring), vec![ring.cell.clone()]));
    }
    for array in &description.array {
        waiting.push((Err(array), array.inner_names()?));
    }
    while !waiting.is_empty() {
        let before = waiting.len();
        let mut still = Vec::new();
        for (table, inner) in waiting {
            let found: Vec<&Built> = inner.iter().filter_map(|name| built.iter().find(|cell| &cell.name == name)).collect();
            if found.len() < inner.len() {
                still.push((table, inner));
                continue;
            }
            let cell = match table {
                Ok(ring) => RingCell::from_description(ring, found[0])?.built()?,
                Err(array) => ArrayCell::from_table(array, &found)?.built()?,
            };
            built.push(cell);
        }
        if still.len() == before {
            let names: Vec<&str> = still.iter().flat_map(|(_, inner)| inner.iter()).filter(|name| !built.iter().any(|cell| &cell.name == *name)).map(String::as_str).collect();
            return Err(format!("no cell of the description is named {}, or the rings and arrays name each other in a loop", names.join(", ")));
        }
        waiting = still;
    }
    for tile in &description.tile {
        let find = |name: &str| built.iter().find(|cell| cell.name == name).ok_or_else(|| format!("the tile names {name}, which no cell of the description is"));
        let cell = TileCell::from_description(tile, find(&tile.receptors)?, find(&tile.edge)?)?.built()?;
        built.push(cell);
    }
    if let Some(case) = &description.ring_case {
        case.check()?;
        built.push(Built { name: case.name.clone(), netlist: None, drawing: case.drawing()?, ports: Vec::new() });
    }
    if built.is_empty() {
        return Err("the description holds no cell".into());
    }
    for (index, cell) in built.iter().enumerate() {
        if built[..index].iter().any(|earlier| earlier.name == cell.name) {
            return Err(format!("two cells are named {}", cell.name));
        }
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

    // a subcircuit that a cell uses gets a file of its own even where the description has no table for it
    for netlist in built.iter().filter_map(|cell| cell.netlist.as_ref()) {
        for child in &netlist.children {
            let spice = out.join("spice").join(format!("{}.spice", child.name));
            if built.iter().any(|cell| cell.name == child.name) || written.contains(&spice) {
                continue;
            }
            std::fs::write(&spice, child.spice(GENERATOR)).map_err(|error| format!("{}: {error}", spice.display()))?;
            written.push(spice);
        }
    }
    Ok(written)
}
