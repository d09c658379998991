pub mod r#abstract;
pub mod blocks;
pub mod cell;
pub mod contacts;
pub mod devices;
pub mod drawing;
pub mod geometry;
pub mod netlist;
pub mod primitives;
pub mod ring;
pub mod spacing;
pub mod tech;

use std::any::Any;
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

pub use cell::{check_cell_name, check_grid, name_number, Built, Generator};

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

pub fn read_description(path: &Path) -> Result<Description, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))?;
    toml::from_str(&text).map_err(|error| format!("{}: {error}", path.display()))
}

/// One table of a description.
enum Table<'a> {
    Mos(Polarity, &'a MosDescription),
    Pnp(&'a PnpDescription),
    Receptor(&'a ReceptorDescription),
    Resistor(&'a ResistorDescription),
    Pair(&'a PairDescription),
    Mirror(&'a MirrorDescription),
    Ladder(&'a LadderDescription),
    Follower(&'a FollowerDescription),
    EdgeArray(&'a EdgeArrayDescription),
    Pixel(&'a PixelDescription),
    Column(&'a ColumnDescription),
    Ring(&'a RingDescription),
    Array(&'a ArrayTable),
    Tile(&'a TileDescription),
    RingCase(&'a RingCase),
}

/// A cell of the build, with the generator that made it.
struct Made {
    generator: Box<dyn Generator>,
    built: Built,
}

impl Table<'_> {
    /// Every table of a description, in the order of the description's fields.
    fn all(description: &Description) -> Vec<Table<'_>> {
        let mut tables: Vec<Table> = Vec::new();
        tables.extend(description.nfet.iter().map(|table| Table::Mos(Polarity::N, table)));
        tables.extend(description.pfet.iter().map(|table| Table::Mos(Polarity::P, table)));
        tables.extend(description.pnp.iter().map(Table::Pnp));
        tables.extend(description.receptor.iter().map(Table::Receptor));
        tables.extend(description.resistor.iter().map(Table::Resistor));
        tables.extend(description.pair.iter().map(Table::Pair));
        tables.extend(description.mirror.iter().map(Table::Mirror));
        tables.extend(description.ladder.iter().map(Table::Ladder));
        tables.extend(description.follower.iter().map(Table::Follower));
        tables.extend(description.edge_array.iter().map(Table::EdgeArray));
        tables.extend(description.pixel.iter().map(Table::Pixel));
        tables.extend(description.column.iter().map(Table::Column));
        tables.extend(description.ring.iter().map(Table::Ring));
        tables.extend(description.array.iter().map(Table::Array));
        tables.extend(description.tile.iter().map(Table::Tile));
        tables.extend(description.ring_case.iter().map(Table::RingCase));
        tables
    }

    /// The table's kind, as the description names it.
    fn kind(&self) -> &'static str {
        match self {
            Table::Mos(Polarity::N, _) => "nfet",
            Table::Mos(Polarity::P, _) => "pfet",
            Table::Pnp(_) => "pnp",
            Table::Receptor(_) => "receptor",
            Table::Resistor(_) => "resistor",
            Table::Pair(_) => "pair",
            Table::Mirror(_) => "mirror",
            Table::Ladder(_) => "ladder",
            Table::Follower(_) => "follower",
            Table::EdgeArray(_) => "edge_array",
            Table::Pixel(_) => "pixel",
            Table::Column(_) => "column",
            Table::Ring(_) => "ring",
            Table::Array(_) => "array",
            Table::Tile(_) => "tile",
            Table::RingCase(_) => "ring_case",
        }
    }

    /// The cells of the description that this table is built on, by name.
    fn built_on(&self) -> Result<Vec<String>, String> {
        Ok(match self {
            Table::Column(column) => vec![column.pixel.clone()],
            Table::Ring(ring) => vec![ring.cell.clone()],
            Table::Array(array) => array.inner_names()?,
            Table::Tile(tile) => vec![tile.receptors.clone(), tile.edge.clone()],
            _ => Vec::new(),
        })
    }

    /// The table's generator, on the cells that `built_on` names.
    fn generator(&self, on: &[&Made]) -> Result<Box<dyn Generator>, String> {
        let cells: Vec<&Built> = on.iter().map(|made| &made.built).collect();
        Ok(match self {
            Table::Mos(polarity, table) => Box::new(MosCell::from_description(*polarity, table)?),
            Table::Pnp(table) => Box::new(PnpCell::from_description(table)?),
            Table::Receptor(table) => Box::new(ReceptorCell::from_description(table)?),
            Table::Resistor(table) => Box::new(ResistorCell::from_description(table)?),
            Table::Pair(table) => Box::new(PairCell::from_description(table)?),
            Table::Mirror(table) => Box::new(MirrorCell::from_description(table)?),
            Table::Ladder(table) => Box::new(LadderCell::from_description(table)?),
            Table::Follower(table) => Box::new(Follower::from_description(table)?),
            Table::EdgeArray(table) => Box::new(EdgeArray::from_description(table)?),
            Table::Pixel(table) => Box::new(Pixel::from_description(table)?),
            Table::Column(table) => {
                let generator: &dyn Any = on[0].generator.as_ref();
                let pixel = generator.downcast_ref::<Pixel>().ok_or_else(|| format!("the column names {}, which is not a pixel", table.pixel))?;
                Box::new(Column::from_description(table, pixel, &on[0].built.drawing)?)
            }
            Table::Ring(table) => Box::new(RingCell::from_description(table, cells[0])?),
            Table::Array(table) => Box::new(ArrayCell::from_table(table, &cells)?),
            Table::Tile(table) => Box::new(TileCell::from_description(table, cells[0], cells[1])?),
            Table::RingCase(case) => Box::new((*case).clone()),
        })
    }
}

/// Every cell of a description, checked whole before anything is written. A table that names
/// other cells is built once they are, whatever the order of the tables.
pub fn build(description: &Description) -> Result<Vec<Built>, String> {
    let mut made: Vec<Made> = Vec::new();
    let mut waiting = Table::all(description);
    while !waiting.is_empty() {
        let before = waiting.len();
        let mut still = Vec::new();
        for table in waiting {
            let names = table.built_on()?;
            let on: Vec<&Made> = names.iter().filter_map(|name| made.iter().find(|cell| &cell.built.name == name)).collect();
            if on.len() < names.len() {
                still.push(table);
                continue;
            }
            let generator = table.generator(&on)?;
            let built = generator.built()?;
            if made.iter().any(|cell| cell.built.name == built.name) {
                return Err(format!("two cells are named {}", built.name));
            }
            made.push(Made { generator, built });
        }
        if still.len() == before {
            let missing: Vec<String> = still
                .iter()
                .flat_map(|table| table.built_on().unwrap_or_default().into_iter().map(move |name| (table.kind(), name)))
                .filter(|(_, name)| !made.iter().any(|cell| &cell.built.name == name))
                .map(|(kind, name)| format!("the {kind} names {name}"))
                .collect();
            return Err(format!("{}, which no cell of the description is, or the tables name each other in a loop", missing.join(", ")));
        }
        waiting = still;
    }
    if made.is_empty() {
        return Err("the description holds no cell".into());
    }
    Ok(made.into_iter().map(|cell| cell.built).collect())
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
        }
        if let Some(library) = &cell.lef {
            let lef = out.join("lef").join(format!("{}.lef", cell.name));
            r#abstract::write_lef(library, &lef, GENERATOR)?;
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tables_are_built_in_the_order_their_cells_allow() {
        let text = "[[ring]]\nkind = \"p\"\ncell = \"inner\"\n[[nfet]]\nname = \"inner\"\nw = 1\nl = 0.5\n";
        let built = build(&toml::from_str(text).unwrap()).unwrap();
        let names: Vec<&str> = built.iter().map(|cell| cell.name.as_str()).collect();
        assert_eq!(names, ["inner", "ring_p_inner"]);
    }

    #[test]
    fn tables_that_name_each_other_are_refused() {
        let text = "[[ring]]\nname = \"a\"\nkind = \"p\"\ncell = \"b\"\n[[ring]]\nname = \"b\"\nkind = \"p\"\ncell = \"a\"\n";
        let error = build(&toml::from_str(text).unwrap()).unwrap_err();
        assert!(error.contains("the ring names b, the ring names a, which no cell of the description is, or the tables name each other in a loop"), "{error}");
    }
}
