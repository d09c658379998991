use serde::Deserialize;

use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port};
use crate::cell::{name_number, Generator};
use crate::devices::mos::{check_size, enclose, join_drains, join_sources, sizes, MosRow, Polarity, Side};
use crate::drawing::Drawing;
use crate::geometry::{microns, Nm, Rect};
use crate::tech::*;

fn one() -> usize {
    1
}

/// A mirror table of a description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MirrorDescription {
    pub name: Option<String>,
    /// nfet or pfet
    pub device: String,
    pub w: f64,
    pub l: f64,
    /// Output devices for the one diode-connected input device.
    #[serde(default = "one")]
    pub ratio: usize,
}

/// A current mirror: one diode-connected input device and `ratio` equal output devices, gates joined.
///
/// The input device is the row's first gate, with its drain in the left end column (IN S OUT for a
/// ratio of one, IN S OUT S for two). Every gate is joined by one poly bar above the diffusion, and the
/// input drain's metal 1 runs up to the bar's metal, which draws the diode connection. Output drains
/// are joined on metal 2 where there are two or more, and the sources on a metal 1 bus below.
#[derive(Clone, Debug)]
pub struct MirrorCell {
    pub name: Option<String>,
    pub polarity: Polarity,
    pub width: Nm,
    pub length: Nm,
    pub ratio: usize,
}

impl MirrorCell {
    pub fn from_description(description: &MirrorDescription) -> Result<MirrorCell, String> {
        let called = description.name.clone().unwrap_or_else(|| "mirror".to_string());
        let polarity = Polarity::from_device(&called, &description.device)?;
        if description.ratio == 0 {
            return Err(format!("{called}: ratio is 0, and a mirror needs at least one output device"));
        }
        let (width, length) = sizes(&called, description.w, description.l)?;
        let cell = MirrorCell { name: description.name.clone(), polarity, width, length, ratio: description.ratio };
        check_size(&cell.name(), polarity, width, length, cell.ratio as i128 + 1, "gates")?;
        Ok(cell)
    }

    pub fn row(&self) -> MosRow {
        MosRow { polarity: self.polarity, width: self.width, length: self.length, heads: vec![Side::Top; self.ratio + 1], joined_heads: true }
    }
}

impl Generator for MirrorCell {
    fn name(&self) -> String {
        let device = self.polarity.short();
        self.name.clone().unwrap_or_else(|| format!("mirror_{device}_w{}_l{}_r{}", name_number(self.width), name_number(self.length), self.ratio))
    }

    fn ports(&self) -> Vec<Port> {
        vec![
            Port::signal("IN", Direction::Inout),
            Port::signal("OUT", Direction::Inout),
            Port::signal("S", Direction::Inout),
            self.polarity.body_port(),
        ]
    }

    fn netlist(&self) -> Subcircuit {
        let mut netlist = Subcircuit::new(&self.name(), &self.ports());
        let size = [("w", microns(self.width)), ("l", microns(self.length))];
        netlist.add("xm1", &["IN", "IN", "S", "B"], self.polarity.model(), &size);
        for output in 2..=self.ratio + 1 {
            netlist.add(&format!("xm{output}"), &["OUT", "IN", "S", "B"], self.polarity.model(), &size);
        }
        netlist
    }

    fn drawing(&self) -> Result<Drawing, String> {
        let name = self.name();
        let row = self.row().draw_with_ends(&name, DIFF_ENCLOSES_LICON.value)?;
        let mut drawing = row.drawing.clone();

        // diode connection: the input drain up to the gate bar's metal
        let input = row.columns[0];
        let bar = row.heads[0];
        drawing.add(Layer::Met1, Rect::new(input.x0, input.y0, input.x1, bar.y1));
        drawing.add(Layer::Met1, Rect::new(input.x0, bar.y0, bar.x1, bar.y1));

        let sources: Vec<Rect> = row.columns.iter().copied().skip(1).step_by(2).collect();
        let outputs: Vec<Rect> = row.columns.iter().copied().skip(2).step_by(2).collect();
        let (output_pin, mut drain_metal) = join_drains(&mut drawing, &outputs)?;
        drain_metal.push(input);
        let source_pin = join_sources(&mut drawing, &sources, &drain_metal)?;
        let body = enclose(&mut drawing, &row, self.polarity)?;

        drawing.label("IN", Layer::Met1, input);
        drawing.label("OUT", output_pin.0, output_pin.1);
        drawing.label("S", source_pin.0, source_pin.1);
        drawing.label("B", Layer::Met1, body);
        drawing.at_origin()
    }
}
