use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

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

/// How a placed cell is turned, as GDS takes it: mirrored about the x axis first where `mirrored`,
/// then turned counter-clockwise by `quarters` quarter turns.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Orient {
    pub mirrored: bool,
    pub quarters: u8,
}

impl Orient {
    pub const R0: Orient = Orient { mirrored: false, quarters: 0 };
    pub const R90: Orient = Orient { mirrored: false, quarters: 1 };
    /// Mirrored about the x axis, so y becomes -y.
    pub const MX: Orient = Orient { mirrored: true, quarters: 0 };

    pub fn point(&self, point: Point) -> Point {
        let mut turned = if self.mirrored { Point::new(point.x, -point.y) } else { point };
        for _ in 0..self.quarters % 4 {
            turned = Point::new(-turned.y, turned.x);
        }
        turned
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        let (a, b) = (self.point(Point::new(rect.x0, rect.y0)), self.point(Point::new(rect.x1, rect.y1)));
        Rect::new(a.x, a.y, b.x, b.y)
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub at: Point,
    pub orient: Orient,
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

    /// Copies another drawing's shapes and labels, moved, into this one. A drawing with instances is refused, because they would be lost.
    pub fn merge(&mut self, other: &Drawing, by: Point) -> Result<(), String> {
        if !other.instances.is_empty() {
            return Err(format!("{}: merging {} would drop its {} instances", self.name, other.name, other.instances.len()));
        }
        for (layer, rect) in &other.shapes {
            self.shapes.push((*layer, rect.moved(by)));
        }
        for label in &other.labels {
            self.labels.push(Label { at: label.at + by, shape: label.shape.moved(by), ..label.clone() });
        }
        Ok(())
    }

    /// The same drawing, every shape, label and instance moved by `by`.
    pub fn moved(&self, by: Point) -> Drawing {
        Drawing {
            name: self.name.clone(),
            shapes: self.shapes.iter().map(|(layer, rect)| (*layer, rect.moved(by))).collect(),
            labels: self.labels.iter().map(|label| Label { at: label.at + by, shape: label.shape.moved(by), ..label.clone() }).collect(),
            instances: self.instances.iter().map(|instance| Instance { at: instance.at + by, ..instance.clone() }).collect(),
            children: self.children.clone(),
        }
    }

    /// The same drawing moved so its box starts at the origin.
    pub fn at_origin(&self) -> Result<Drawing, String> {
        let bounds = self.bounds().ok_or_else(|| format!("{}: nothing is drawn", self.name))?;
        Ok(self.moved(Point::new(-bounds.x0, -bounds.y0)))
    }

    /// Labels a port on a routing shape of the top cell.
    pub fn label(&mut self, text: &str, layer: Layer, shape: Rect) {
        self.labels.push(Label { text: text.to_string(), layer, at: shape.centre(), shape });
    }

    /// Places a child cell. A child that differs from a cell of the same name already placed is refused.
    pub fn place(&mut self, child: &Drawing, at: Point) -> Result<(), String> {
        self.place_turned(child, at, Orient::R0)
    }

    /// Places a child cell turned by `orient` about its origin, which then lands at `at`.
    pub fn place_turned(&mut self, child: &Drawing, at: Point, orient: Orient) -> Result<(), String> {
        if child.name == self.name {
            return Err(format!("{} cannot place a cell of its own name", self.name));
        }
        let mut cells = vec![(child.name.clone(), child.clone())];
        cells.extend(child.children.iter().map(|(name, grandchild)| (name.clone(), grandchild.clone())));
        for (name, cell) in &cells {
            if let Some(known) = self.children.get(name) {
                if known != cell {
                    return Err(format!("{}: two different cells are named {name}", self.name));
                }
            }
        }
        for (name, cell) in cells {
            self.children.entry(name).or_insert(cell);
        }
        self.instances.push(Instance { cell: child.name.clone(), at, orient });
        Ok(())
    }

    /// The box of every shape, this cell's and its instances'.
    pub fn bounds(&self) -> Option<Rect> {
        let own = self.shapes.iter().map(|(_, rect)| *rect);
        let placed = self.instances.iter().filter_map(|instance| {
            self.children.get(&instance.cell).and_then(|child| child.bounds()).map(|rect| instance.orient.rect(&rect).moved(instance.at))
        });
        own.chain(placed).reduce(|total, rect| total.union(&rect))
    }

    /// Every shape of one layer, flattened through the instances.
    pub fn flat(&self, layer: Layer) -> Vec<Rect> {
        let mut found: Vec<Rect> = self.shapes.iter().filter(|(each, _)| *each == layer).map(|(_, rect)| *rect).collect();
        for instance in &self.instances {
            if let Some(child) = self.children.get(&instance.cell) {
                found.extend(child.flat(layer).into_iter().map(|rect| instance.orient.rect(&rect).moved(instance.at)));
            }
        }
        found
    }

    fn structure(&self, dates: GdsDateTimes) -> GdsStruct {
        let mut structure = GdsStruct::new(self.name.clone());
        structure.dates = dates;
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
            let strans = (instance.orient != Orient::R0).then(|| GdsStrans {
                reflected: instance.orient.mirrored,
                abs_mag: false,
                abs_angle: false,
                mag: None,
                angle: (instance.orient.quarters % 4 != 0).then(|| 90.0 * f64::from(instance.orient.quarters % 4)),
            });
            structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.clone(),
                xy: GdsPoint::new(instance.at.x as i32, instance.at.y as i32),
                strans,
                ..Default::default()
            }));
        }
        structure
    }

    pub fn library(&self) -> Result<GdsLibrary, String> {
        let dates = build_dates()?;
        let mut library = GdsLibrary::new(self.name.clone());
        library.dates = dates.clone();
        library.units = GdsUnits::new(1e-3, 1e-9);
        for child in self.children.values() {
            library.structs.push(child.structure(dates.clone()));
        }
        library.structs.push(self.structure(dates));
        Ok(library)
    }

    pub fn write_gds(&self, path: &Path) -> Result<(), String> {
        self.library()?.save(path).map_err(|error| format!("{}: {:?}", path.display(), error))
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

// the stamp is SOURCE_DATE_EPOCH where it is set, else the epoch, so rebuilt files are equal byte for byte
fn build_dates() -> Result<GdsDateTimes, String> {
    let seconds = match std::env::var("SOURCE_DATE_EPOCH") {
        Ok(text) => text.trim().parse::<i64>().map_err(|_| format!("SOURCE_DATE_EPOCH {text:?} is no count of seconds"))?,
        Err(_) => 0,
    };
    let stamp = chrono::DateTime::from_timestamp(seconds, 0).ok_or_else(|| format!("SOURCE_DATE_EPOCH {seconds} is out of range"))?.naive_utc();
    Ok(GdsDateTimes { modified: stamp, accessed: stamp })
}
