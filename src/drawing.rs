use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use crate::geometry::{Point, Rect};
use crate::tech::Layer;

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub at: Point,
    /// The pin shape under the label, which the abstract takes as the pin.
    pub shape: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub at: Point,
}

/// The drawing half of a cell: shapes, labels and instances of other cells.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Drawing {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
    /// Cells that the instances name, drawn once.
    pub children: BTreeMap<String, Drawing>,
}

impl Drawing {
    pub fn new(name: &str) -> Self {
        Drawing { name: name.to_string(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        if !rect.is_empty() {
            self.shapes.push((layer, rect));
        }
    }

    pub fn add_all(&mut self, layer: Layer, rects: impl IntoIterator<Item = Rect>) {
        for rect in rects {
            self.add(layer, rect);
        }
    }

    /// Copies another drawing's shapes, moved, into this one.
    pub fn merge(&mut self, other: &Drawing, by: Point) {
        for (layer, rect) in &other.shapes {
            self.shapes.push((*layer, rect.moved(by)));
        }
        for label in &other.labels {
            self.labels.push(Label { at: label.at + by, shape: label.shape.moved(by), ..label.clone() });
        }
    }

    /// Labels a port on a routing shape of the top cell.
    pub fn label(&mut self, text: &str, layer: Layer, shape: Rect) {
        self.labels.push(Label { text: text.to_string(), layer, at: shape.centre(), shape });
    }

    pub fn place(&mut self, child: &Drawing, at: Point) {
        self.children.entry(child.name.clone()).or_insert_with(|| child.clone());
        for (name, grandchild) in &child.children {
            self.children.entry(name.clone()).or_insert_with(|| grandchild.clone());
        }
        self.instances.push(Instance { cell: child.name.clone(), at });
    }

    /// The box of every shape, this cell's and its instances'.
    pub fn bounds(&self) -> Option<Rect> {
        let own = self.shapes.iter().map(|(_, rect)| *rect);
        let placed = self.instances.iter().filter_map(|instance| {
            self.children.get(&instance.cell).and_then(|child| child.bounds()).map(|rect| rect.moved(instance.at))
        });
        own.chain(placed).reduce(|total, rect| total.union(&rect))
    }

    /// Every shape of one layer, flattened through the instances.
    pub fn flat(&self, layer: Layer) -> Vec<Rect> {
        let mut found: Vec<Rect> = self.shapes.iter().filter(|(each, _)| *each == layer).map(|(_, rect)| *rect).collect();
        for instance in &self.instances {
            if let Some(child) = self.children.get(&instance.cell) {
                found.extend(child.flat(layer).into_iter().map(|rect| rect.moved(instance.at)));
            }
        }
        found
    }

    fn structure(&self) -> GdsStruct {
        let mut structure = GdsStruct::new(self.name.clone());
        structure.dates = fixed_dates();
        for (layer, rect) in &self.shapes {
            let (number, datatype) = layer.gds();
            structure.elems.push(GdsElement::GdsBoundary(boundary(number, datatype, rect)));
        }
        for label in &self.labels {
            if let Some((number, datatype)) = label.layer.pin() {
                structure.elems.push(GdsElement::GdsBoundary(boundary(number, datatype, &label.shape)));
            }
            let (number, texttype) = label.layer.label().expect("labels are drawn on routing layers");
            structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer: number,
                texttype,
                xy: GdsPoint::new(label.at.x as i32, label.at.y as i32),
                ..Default::default()
            }));
        }
        for instance in &self.instances {
            structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.clone(),
                xy: GdsPoint::new(instance.at.x as i32, instance.at.y as i32),
                ..Default::default()
            }));
        }
        structure
    }

    pub fn library(&self) -> GdsLibrary {
        let mut library = GdsLibrary::new(self.name.clone());
        library.dates = fixed_dates();
        library.units = GdsUnits::new(1e-3, 1e-9);
        for child in self.children.values() {
            library.structs.push(child.structure());
        }
        library.structs.push(self.structure());
        library
    }

    pub fn write_gds(&self, path: &Path) -> Result<(), String> {
        self.library().save(path).map_err(|error| format!("{}: {:?}", path.display(), error))
    }
}

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> GdsBoundary {
    let corners = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    GdsBoundary {
        layer,
        datatype,
        xy: corners.iter().map(|(x, y)| GdsPoint::new(*x as i32, *y as i32)).collect(),
        ..Default::default()
    }
}

// fixed stamps keep rebuilt files byte for byte equal
fn fixed_dates() -> GdsDateTimes {
    let stamp = chrono::NaiveDate::from_ymd_opt(2026, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: stamp, accessed: stamp }
}
