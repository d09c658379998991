use serde::Deserialize;

use crate::netlist::Subcircuit;
use crate::r#abstract::{Direction, Port, Use};
use crate::cell::{name_number, Generator};
use crate::devices::resistor::ResistorCell;
use crate::geometry::{nanometres, Nm};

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
        let cell = LadderCell {
            name: description.name.clone(),
            width: nanometres("ladder w", description.w)?,
            length: nanometres("ladder l", description.l)?,
            segments: description.segments,
        };
        cell.resistor().check()?;
        Ok(cell)
    }

    /// The same strip as a resistor cell, whose R ports become the taps.
    fn resistor(&self) -> ResistorCell {
        ResistorCell { name: Some(self.name()), width: self.width, length: self.length, segments: self.segments }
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
        let mut ladder = Subcircuit::new(&self.name(), &self.ports());
        for element in self.resistor().netlist().elements {
            let nets: Vec<String> = element.nets.iter().map(|net| tap_name(net)).collect();
            let nets: Vec<&str> = nets.iter().map(String::as_str).collect();
            let parameters: Vec<(&str, String)> = element.parameters.iter().map(|(key, value)| (key.as_str(), value.clone())).collect();
            ladder.add(&element.name, &nets, &element.model, &parameters);
        }
        ladder
    }

    fn drawing(&self) -> Result<crate::drawing::Drawing, String> {
        let mut drawing = self.resistor().drawing()?;
        for label in &mut drawing.labels {
            label.text = tap_name(&label.text);
        }
        Ok(drawing)
    }
}

fn tap_name(net: &str) -> String {
    match net.strip_prefix('R') {
        Some(index) if index.chars().all(|digit| digit.is_ascii_digit()) => format!("T{index}"),
        _ => net.to_string(),
    }
}
