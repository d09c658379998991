use serde::Deserialize;

use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port, Use};
use crate::{name_number, Generator};
use crate::devices::resistor::{ResistorStrip, StripLayout};
use crate::geometry::Nm;

/// One ladder segment of a pixel: two res_high_po halves sharing their centre head, which is the tap.
#[derive(Clone, Debug)]
pub struct LadderSegment {
    pub width: Nm,
    pub half: Nm,
}

impl LadderSegment {
    pub fn strip(&self) -> ResistorStrip {
        ResistorStrip { width: self.width, bodies: vec![self.half, self.half] }
    }

    pub fn check(&self) -> Result<(), String> {
        self.strip().check("ladder")
    }

    pub fn draw(&self, name: &str) -> StripLayout {
        self.strip().draw(name)
    }
}

/// A ladder table of a description, in microns.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LadderDescription {
    pub name: Option<String>,
    /// A width that the res_high_po model offers.
    pub w: f64,
    /// Length of each segment.
    pub l: f64,
    pub segments: usize,
}

/// A res_high_po ladder: equal segments in series in one strip, with a tap on metal at every head.
#[derive(Clone, Debug)]
pub struct LadderCell {
    pub name: Option<String>,
    pub width: Nm,
    pub length: Nm,
    pub segments: usize,
}

impl LadderCell {
    pub fn from_description(description: &LadderDescription) -> Result<LadderCell, String> {
        let _ = description;
        Err("the ladder cell is not built yet".into())
    }
}

impl Generator for LadderCell {
    fn name(&self) -> String {
        self.name.clone().unwrap_or_else(|| format!("ladder_w{}_l{}_s{}", name_number(self.width), name_number(self.length), self.segments))
    }

    /// T0 to TN along the strip, then the body.
    fn ports(&self) -> Vec<Port> {
        let mut ports: Vec<Port> = (0..=self.segments).map(|index| Port::signal(&format!("T{index}"), Direction::Inout)).collect();
        ports.push(Port::new("B", Direction::Inout, Use::Ground));
        ports
    }

    fn netlist(&self) -> Subcircuit {
        Subcircuit::new(&self.name(), &self.ports())
    }

    fn drawing(&self) -> Result<crate::drawing::Drawing, String> {
        Err("the ladder cell is not drawn yet".into())
    }
}
