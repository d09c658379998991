use serde::Deserialize;

use crate::devices::mos::{MosRow, Polarity, Side};
use crate::devices::pnp::Pnp;
use crate::drawing::Drawing;
use crate::geometry::{Nm, Point};
use crate::ring::{GuardRing, RingKind};
use crate::tech::*;
use crate::netlist::Subcircuit;
use crate::r#abstract::Port;
use crate::cell::{check_grid, Built, Generator};

/// W and L of the case's transistor, a point inside the model bins and no rule's value.
const CASE_GATE: Nm = 1000;

/// How far right of its own hole an outside case's ring is drawn. It is more than nwell.8
/// (MV_NWELL_SPACE), the widest spacing that can apply between a ring and the device, so that the
/// case fails for the enclosure alone.
const OUTSIDE_GAP: Nm = 3000;

/// A test structure for the guard-ring check: one device and one ring, drawn right or wrong on purpose.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RingCase {
    pub name: String,
    pub device: String,
    pub ring: String,
    #[serde(default)]
    pub gap: bool,
    #[serde(default)]
    pub outside: bool,
}

impl RingCase {
    pub fn check(&self) -> Result<(), String> {
        if !["nfet", "pfet", "pnp"].contains(&self.device.as_str()) {
            return Err(format!("ring case {}: device {} is none of nfet, pfet, pnp", self.name, self.device));
        }
        if !["p", "n", "none"].contains(&self.ring.as_str()) {
            return Err(format!("ring case {}: ring {} is none of p, n, none", self.name, self.ring));
        }
        Ok(())
    }

    pub fn drawing(&self) -> Result<Drawing, String> {
        let mut top = Drawing::new(&self.name);
        let (device, hole, thick) = match self.device.as_str() {
            "pnp" => {
                let pnp = Pnp::square(0).draw("pnp");
                let hole = pnp.collector_hole();
                top.merge(&pnp.drawing, Point::new(0, 0))?;
                (pnp.well, hole, false)
            }
            kind => {
                let polarity = if kind == "nfet" { Polarity::N } else { Polarity::P };
                let row = MosRow { polarity, width: CASE_GATE, length: CASE_GATE, heads: vec![Side::Top], joined_heads: false }.draw("device")?;
                top.merge(&row.drawing, Point::new(0, 0))?;
                let hole = row.extent.grow(MV_NDIFF_TO_MV_PTAP.value.max(NWELL_ENCLOSES_MV_NTAP.value + DIFFTAP_SPACE.value));
                if polarity == Polarity::P && self.ring != "n" {
                    top.add(Layer::Nwell, row.diffusion.grow(NWELL_ENCLOSES_MV_PDIFF.value).union(&row.extent));
                }
                (row.extent, hole, true)
            }
        };
        let hole = if self.outside { hole.moved(Point::new(hole.width() + OUTSIDE_GAP, 0)) } else { hole };
        let kind = match self.ring.as_str() {
            "p" => Some(RingKind::P),
            "n" => Some(RingKind::N),
            _ => None,
        };
        let mut extent = device;
        if let Some(kind) = kind {
            let ring = GuardRing { kind, hole, gap: self.gap }.draw("ring");
            extent = extent.union(&ring.outer.grow(NWELL_ENCLOSES_MV_NTAP.value));
            top.merge(&ring.drawing, Point::new(0, 0))?;
        }
        if thick {
            top.add(Layer::Hvi, extent.grow(HVI_ENCLOSES_DIFF.value));
        }
        Ok(top)
    }
}

/// A test structure has no netlist and no ports, so it is written as GDS alone.
impl Generator for RingCase {
    fn name(&self) -> String {
        self.name.clone()
    }

    fn ports(&self) -> Vec<Port> {
        Vec::new()
    }

    fn netlist(&self) -> Subcircuit {
        Subcircuit::new(&self.name, &[])
    }

    fn drawing(&self) -> Result<Drawing, String> {
        RingCase::drawing(self)
    }

    fn built(&self) -> Result<Built, String> {
        self.check()?;
        let drawing = RingCase::drawing(self)?;
        check_grid(&self.name, &drawing)?;
        Ok(Built { name: self.name.clone(), netlist: None, drawing, ports: Vec::new(), lef: None })
    }
}
