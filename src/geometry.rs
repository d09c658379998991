use std::ops::Add;

pub use crate::tech::Nm;

pub const GRID: Nm = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub const fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

impl Add for Point {
    type Output = Point;
    fn add(self, other: Point) -> Point {
        Point::new(self.x + other.x, self.y + other.y)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    /// A rectangle from two corners in any order.
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn sized(x: Nm, y: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(x, y, x + width, y + height)
    }

    /// A square of side `size` centred on (x, y).
    pub fn centred(x: Nm, y: Nm, width: Nm, height: Nm) -> Self {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: Nm) -> Rect {
        self.grow_xy(by, by)
    }

    pub fn grow_xy(&self, x: Nm, y: Nm) -> Rect {
        Rect { x0: self.x0 - x, y0: self.y0 - y, x1: self.x1 + x, y1: self.y1 + y }
    }

    /// The same rectangle with x and y exchanged.
    pub fn transposed(&self) -> Rect {
        Rect { x0: self.y0, y0: self.x0, x1: self.y1, y1: self.x1 }
    }

    pub fn moved(&self, by: Point) -> Rect {
        Rect { x0: self.x0 + by.x, y0: self.y0 + by.y, x1: self.x1 + by.x, y1: self.y1 + by.y }
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect { x0: self.x0.min(other.x0), y0: self.y0.min(other.y0), x1: self.x1.max(other.x1), y1: self.y1.max(other.y1) }
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn is_empty(&self) -> bool {
        self.x1 <= self.x0 || self.y1 <= self.y0
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1].iter().all(|value| value % GRID == 0)
    }

    /// The four sides of the ring between `self` (outside) and `hole`.
    pub fn ring_sides(&self, hole: &Rect) -> [Rect; 4] {
        [
            Rect::new(self.x0, self.y0, self.x1, hole.y0),
            Rect::new(self.x0, hole.y1, self.x1, self.y1),
            Rect::new(self.x0, hole.y0, hole.x0, hole.y1),
            Rect::new(hole.x1, hole.y0, self.x1, hole.y1),
        ]
    }
}

/// Rounds up to the manufacturing grid.
pub fn snap_up(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID + if value.rem_euclid(GRID) == 0 { 0 } else { GRID }
}

pub fn snap_down(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

/// Positions of `count` cuts of `size` at `pitch`, centred in [from, to].
pub fn centred_run(from: Nm, to: Nm, size: Nm, space: Nm) -> Vec<Nm> {
    let pitch = size + space;
    if to - from < size {
        return Vec::new();
    }
    let count = (to - from - size) / pitch + 1;
    let used = count * pitch - space;
    let start = snap_down(from + (to - from - used) / 2);
    (0..count).map(|index| start + index * pitch).collect()
}

/// Microns as SPICE writes them, from nanometres.
pub fn microns(value: Nm) -> String {
    let text = format!("{:.3}", value as f64 / 1000.0);
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

/// Converts microns to nanometres, refusing a value off the 5 nm grid.
pub fn nanometres(what: &str, microns: f64) -> Result<Nm, String> {
    if !microns.is_finite() {
        return Err(format!("{what}: {microns} um is no length"));
    }
    let value = (microns * 1000.0).round();
    if (value - microns * 1000.0).abs() > 1e-6 || value as Nm % GRID != 0 {
        return Err(format!("{what}: {microns} um is off the 5 nm manufacturing grid"));
    }
    Ok(value as Nm)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn snapping() {
        assert_eq!(snap_up(11), 15);
        assert_eq!(snap_up(15), 15);
        assert_eq!(snap_up(-11), -10);
        assert_eq!(snap_down(-11), -15);
    }

    #[test]
    fn microns_are_short() {
        assert_eq!(microns(4800), "4.8");
        assert_eq!(microns(12000), "12");
        assert_eq!(microns(1410), "1.41");
        assert_eq!(microns(5), "0.005");
    }

    #[test]
    fn nanometres_refuse_the_off_grid() {
        assert_eq!(nanometres("w", 4.8), Ok(4800));
        assert!(nanometres("w", 4.802).unwrap_err().contains("off the 5 nm"));
        assert!(nanometres("w", f64::NAN).is_err());
    }

    #[test]
    fn runs_fit_inside() {
        let cuts = centred_run(0, 1000, 170, 170);
        assert_eq!(cuts.len(), 3);
        assert!(cuts[0] >= 0 && cuts[2] + 170 <= 1000);
        assert!(centred_run(0, 100, 170, 170).is_empty());
    }
}
