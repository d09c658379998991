use serde::Deserialize;

use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port};
use crate::cell::{name_number, Generator};
use crate::devices::mos::{check_size, enclose, join_drains, join_sources, sizes, MosRow, Polarity, Side};
use crate::drawing::Drawing;
use crate::geometry::{microns, Nm};
use crate::tech::*;

fn one() -> usize {
    1
}

/// A pair table of a description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PairDescription {
    pub name: Option<String>,
    /// nfet or pfet
    pub device: String,
    /// Width of each finger.
    pub w: f64,
    pub l: f64,
    #[serde(default = "one")]
    pub fingers: usize,
}

/// Two matched transistors with their sources joined, gates and drains apart, in one shared ring.
///
/// Device 1's fingers lie left of the middle source column and device 2's right of it, each the mirror
/// image of the other (D1 S D2 for one finger, S D1 S D2 S for two, D1 S D1 S D2 S D2 for three). Each
/// device's gates are joined by a poly bar of its own above the diffusion, drains of a device that has
/// more than one drain column are joined on metal 2, and the sources on a metal 1 bus below.
#[derive(Clone, Debug)]
pub struct PairCell {
    pub name: Option<String>,
    pub polarity: Polarity,
    pub width: Nm,
    pub length: Nm,
    pub fingers: usize,
}

impl PairCell {
    pub fn from_description(description: &PairDescription) -> Result<PairCell, String> {
        let called = description.name.clone().unwrap_or_else(|| "pair".to_string());
        let polarity = Polarity::from_device(&called, &description.device)?;
        if description.fingers == 0 {
            return Err(format!("{called}: fingers is 0, and each device of a pair needs at least one"));
        }
        let (width, length) = sizes(&called, description.w, description.l)?;
        let cell = PairCell { name: description.name.clone(), polarity, width, length, fingers: description.fingers };
        check_size(&cell.name(), polarity, width, length, 2 * cell.fingers as i128, "gates")?;
        Ok(cell)
    }

    pub fn row(&self) -> MosRow {
        MosRow { polarity: self.polarity, width: self.width, length: self.length, heads: vec![Side::Top; 2 * self.fingers], joined_heads: false }
    }
}

impl Generator for PairCell {
    fn name(&self) -> String {
        let device = self.polarity.short();
        self.name.clone().unwrap_or_else(|| format!("pair_{device}_w{}_l{}_f{}", name_number(self.width), name_number(self.length), self.fingers))
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::signal("D1", Direction::Inout),
            Port::signal("D2", Direction::Inout),
            Port::signal("G1", Direction::Input),
            Port::signal("G2", Direction::Input),
            Port::signal("S", Direction::Inout),
            self.polarity.body_port(),
        ]
    }

    fn netlist(&self) -> Subcircuit {
        let mut netlist = Subcircuit::new(&self.name(), &self.ports());
        let size = [("w", microns(self.width)), ("l", microns(self.length))];
        for (index, nets) in [["D1", "G1", "S", "B"], ["D2", "G2", "S", "B"]].iter().enumerate() {
            for finger in 1..=self.fingers {
                netlist.add(&format!("xm{}", index * self.fingers + finger), nets, self.polarity.model(), &size);
            }
        }
        netlist
    }

    fn drawing(&self) -> Result<Drawing, String> {
        let name = self.name();
        let fingers = self.fingers;
        let row = self.row().draw_in_groups(&name, DIFF_ENCLOSES_LICON.value, &[fingers, fingers])?;
        let mut drawing = row.drawing.clone();

        // the middle column is a source, and sources and drains alternate from it
        let mut sources = Vec::new();
        let mut first = Vec::new();
        let mut second = Vec::new();
        for (index, column) in row.columns.iter().enumerate() {
            if (index + fingers).is_multiple_of(2) {
                sources.push(*column);
            } else if index < fingers {
                first.push(*column);
            } else {
                second.push(*column);
            }
        }
        let (first_pin, mut drain_metal) = join_drains(&mut drawing, &first)?;
        let (second_pin, second_metal) = join_drains(&mut drawing, &second)?;
        drain_metal.extend(second_metal);
        let source_pin = join_sources(&mut drawing, &sources, &drain_metal)?;
        let body = enclose(&mut drawing, &row, self.polarity)?;

        drawing.label("D1", first_pin.0, first_pin.1);
        drawing.label("D2", second_pin.0, second_pin.1);
        drawing.label("G1", Layer::Met1, row.heads[0]);
        drawing.label("G2", Layer::Met1, row.heads[1]);
        drawing.label("S", source_pin.0, source_pin.1);
        drawing.label("B", Layer::Met1, body);
        drawing.at_origin()
    }
}
