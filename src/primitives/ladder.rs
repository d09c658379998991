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
