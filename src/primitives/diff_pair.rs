use serde::Deserialize;

use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port};
use crate::cell::{name_number, Generator};
use crate::devices::mos::{check_size, enclose, join_drains, join_sources, sizes, MosLayout, MosRow, Polarity, Side};
use crate::drawing::Drawing;
use crate::geometry::{microns, Nm, Point, Rect};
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
    /// Sources apart, as ports S1 and S2.
    #[serde(default)]
    pub split: bool,
}

/// Two matched transistors with their sources joined, gates and drains apart, in one shared ring.
///
/// Device 1's fingers lie left of the middle source column and device 2's right of it, each the mirror
/// image of the other (D1 S D2 for one finger, S D1 S D2 S for two, D1 S D1 S D2 S D2 for three). Each
/// device's gates are joined by a poly bar of its own above the diffusion, drains of a device that has
/// more than one drain column are joined on metal 2, and the sources on a metal 1 bus below.
///
/// A split pair draws each device in a diffusion of its own, difftap.15a apart in the one ring, with
/// the sources at the outer ends (S1 D1 D2 S2 for one finger), so each device's sources are its own port.
#[derive(Clone, Debug)]
pub struct PairCell {
    pub name: Option<String>,
    pub polarity: Polarity,
    pub width: Nm,
    pub length: Nm,
    pub fingers: usize,
    pub split: bool,
}

/// Two MV diffusions of one implant (difftap.15a).
const MV_DIFF_SPACE: Rule = Rule::new("difftap.15a", 300);

impl PairCell {
    pub fn from_description(description: &PairDescription) -> Result<PairCell, String> {
        let called = description.name.clone().unwrap_or_else(|| "pair".to_string());
        let polarity = Polarity::from_device(&called, &description.device)?;
        if description.fingers == 0 {
            return Err(format!("{called}: fingers is 0, and each device of a pair needs at least one"));
        }
        let (width, length) = sizes(&called, description.w, description.l)?;
        let cell = PairCell { name: description.name.clone(), polarity, width, length, fingers: description.fingers, split: description.split };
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
        let split = if self.split { "_split" } else { "" };
        self.name.clone().unwrap_or_else(|| format!("pair_{device}_w{}_l{}_f{}{split}", name_number(self.width), name_number(self.length), self.fingers))
    }

    fn ports(&self) -> Vec<Port> {
        let mut ports = vec![Port::signal("D1", Direction::Inout), Port::signal("D2", Direction::Inout), Port::signal("G1", Direction::Input), Port::signal("G2", Direction::Input)];
        if self.split {
            ports.extend([Port::signal("S1", Direction::Inout), Port::signal("S2", Direction::Inout)]);
        } else {
            ports.push(Port::signal("S", Direction::Inout));
        }
        ports.push(self.polarity.body_port());
        ports
    }

    fn netlist(&self) -> Subcircuit {
        let mut netlist = Subcircuit::new(&self.name(), &self.ports());
        let size = [("w", microns(self.width)), ("l", microns(self.length))];
        let sources = if self.split { ["S1", "S2"] } else { ["S", "S"] };
        for (index, nets) in [["D1", "G1", sources[0], "B"], ["D2", "G2", sources[1], "B"]].iter().enumerate() {
            for finger in 1..=self.fingers {
                netlist.add(&format!("xm{}", index * self.fingers + finger), nets, self.polarity.model(), &size);
            }
        }
        netlist
    }

    fn drawing(&self) -> Result<Drawing, String> {
        if self.split {
            return self.split_drawing();
        }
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

impl PairCell {
    /// One device's fingers in a diffusion of their own, under one poly bar.
    fn device_row(&self) -> MosRow {
        MosRow { heads: vec![Side::Top; self.fingers], ..self.row() }
    }

    fn split_drawing(&self) -> Result<Drawing, String> {
        let name = self.name();
        let fingers = self.fingers;
        let first = self.device_row().draw_in_groups(&name, DIFF_ENCLOSES_LICON.value, &[fingers])?;
        let second = moved(&first, Point::new(first.diffusion.x1 + MV_DIFF_SPACE.value - first.diffusion.x0, 0));
        let mut drawing = first.drawing.clone();
        drawing.merge(&second.drawing, Point::new(0, 0))?;
        let diffusion = first.diffusion.union(&second.diffusion);
        drawing.add(self.polarity.implant(), diffusion.grow(IMPLANT_ENCLOSES_DIFF.value));

        // sources at the outer ends
        let mut pins = Vec::new();
        for (row, outer) in [(&first, 0), (&second, fingers)] {
            let (sources, drains): (Vec<(usize, &Rect)>, Vec<(usize, &Rect)>) = row.columns.iter().enumerate().partition(|(index, _)| (index + outer).is_multiple_of(2));
            let drains: Vec<Rect> = drains.into_iter().map(|(_, column)| *column).collect();
            let sources: Vec<Rect> = sources.into_iter().map(|(_, column)| *column).collect();
            let (drain_pin, drain_metal) = join_drains(&mut drawing, &drains)?;
            let source_pin = join_sources(&mut drawing, &sources, &drain_metal)?;
            pins.push((drain_pin, source_pin));
        }
        let both = MosLayout {
            drawing: Drawing::new(&name),
            diffusion,
            gates: [first.gates.clone(), second.gates.clone()].concat(),
            columns: [first.columns.clone(), second.columns.clone()].concat(),
            heads: vec![first.heads[0], second.heads[0]],
            extent: first.extent.union(&second.extent),
            head_cuts: [first.head_cuts.clone(), second.head_cuts.clone()].concat(),
        };
        let body = enclose(&mut drawing, &both, self.polarity)?;

        for (index, (drain, source)) in pins.iter().enumerate() {
            drawing.label(&format!("D{}", index + 1), drain.0, drain.1);
            drawing.label(&format!("G{}", index + 1), Layer::Met1, both.heads[index]);
            drawing.label(&format!("S{}", index + 1), source.0, source.1);
        }
        drawing.label("B", Layer::Met1, body);
        drawing.at_origin()
    }
}

fn moved(row: &MosLayout, by: Point) -> MosLayout {
    let all = |rects: &[Rect]| rects.iter().map(|rect| rect.moved(by)).collect::<Vec<Rect>>();
    MosLayout {
        drawing: row.drawing.moved(by),
        diffusion: row.diffusion.moved(by),
        gates: all(&row.gates),
        columns: all(&row.columns),
        heads: all(&row.heads),
        extent: row.extent.moved(by),
        head_cuts: row.head_cuts.iter().map(|(cuts, li)| (cuts.moved(by), li.moved(by))).collect(),
    }
}
