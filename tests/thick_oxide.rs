// difftap.23: thick oxide (hvi) keeps 0.18 um from every diffusion and tap outside it. signoff passed
// cells that broke it by a thin tap: its KLayout run reported nothing, and Magic's rules space thin
// from thick diffusion (difftap.22 + difftap.23) but hold no such space for a tap. This test stands in
// for the rule over every cell of the project's three descriptions. A diffusion or tap that lies
// partly in thick oxide is a straddle (difftap.21), which this test does not look for.

use std::path::{Path, PathBuf};

use revealspot::drawing::Drawing;
use revealspot::geometry::Rect;
use revealspot::tech::{Layer, HVI_TO_THIN_DIFFTAP};

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Each thin diffusion or tap that comes within difftap.23 of thick oxide, with the thick oxide and the
/// distance between them in nm, rounded down.
fn too_near(drawing: &Drawing) -> Vec<(Rect, Rect, i64)> {
    let thick = drawing.flat(Layer::Hvi);
    let mut found = Vec::new();
    for layer in [Layer::Diff, Layer::Tap] {
        for thin in drawing.flat(layer).into_iter().filter(|rect| !thick.iter().any(|oxide| oxide.overlaps(rect))) {
            for oxide in &thick {
                let dx = (oxide.x0 - thin.x1).max(thin.x0 - oxide.x1).max(0) as i128;
                let dy = (oxide.y0 - thin.y1).max(thin.y0 - oxide.y1).max(0) as i128;
                let rule = HVI_TO_THIN_DIFFTAP.value as i128;
                if dx * dx + dy * dy < rule * rule {
                    found.push((thin, *oxide, ((dx * dx + dy * dy) as f64).sqrt() as i64));
                }
            }
        }
    }
    found
}

/// Every cell that a description builds, with what comes too near in it; a description that can't be read or built is an error.
fn findings(description: &Path) -> Result<Vec<(String, Vec<(Rect, Rect, i64)>)>, String> {
    let description = revealspot::read_description(description)?;
    let cells = revealspot::build(&description)?;
    if cells.is_empty() {
        return Err("the description builds no cell".into());
    }
    Ok(cells.iter().map(|cell| (cell.name.clone(), too_near(&cell.drawing))).collect())
}

/// Thick oxide from 0 to 1000 along both axes and one tap of 170 nm, placed by its lower left corner.
fn case(tap_x: i64, tap_y: i64) -> Drawing {
    let mut drawing = Drawing::new("case");
    drawing.add(Layer::Hvi, Rect::new(0, 0, 1000, 1000));
    drawing.add(Layer::Tap, Rect::new(tap_x, tap_y, tap_x + 170, tap_y + 170));
    drawing
}

#[test]
fn every_cell_keeps_thin_diffusion_and_tap_off_thick_oxide() {
    let mut cells = 0;
    for name in ["library", "column", "tile"] {
        for (cell, near) in findings(&root().join(format!("designs/{name}.toml"))).unwrap() {
            assert!(near.is_empty(), "{cell}: {} thin diffusions or taps within difftap.23 of thick oxide, the first {:?}", near.len(), near[0]);
            cells += 1;
        }
    }
    assert!(cells > 60, "only {cells} cells were looked at");
}

#[test]
fn a_tap_just_inside_the_rule_is_found_on_each_side() {
    // 175 nm away on each side in turn, then 180 nm
    for (x, y) in [(1175, 400), (-345, 400), (400, 1175), (400, -345)] {
        let near = too_near(&case(x, y));
        assert_eq!(near.len(), 1, "a tap at ({x}, {y})");
        assert_eq!(near[0].2, 175);
    }
    for (x, y) in [(1180, 400), (-350, 400), (400, 1180), (400, -350)] {
        assert!(too_near(&case(x, y)).is_empty(), "a tap at ({x}, {y})");
    }
}

#[test]
fn a_tap_off_a_corner_is_measured_straight() {
    // 130 nm along both axes is 183.8 nm, 120 and 130 nm is 176.9 nm, in either order
    assert!(too_near(&case(1130, 1130)).is_empty());
    assert_eq!(too_near(&case(1120, 1130))[0].2, 176);
    assert_eq!(too_near(&case(1130, 1120))[0].2, 176);
    assert_eq!(too_near(&case(-300, -290))[0].2, 176);
}

#[test]
fn thick_diffusion_and_the_nearest_of_two_oxides_count_as_they_should() {
    // a tap inside thick oxide is thick, whatever its distance from the oxide's edge
    assert!(too_near(&case(400, 400)).is_empty());
    // two oxides, the nearer first and then second: the tap is found beside the near one only
    for order in [[Rect::new(1345, 0, 2000, 1000), Rect::new(-2000, 0, -400, 1000)], [Rect::new(-2000, 0, -400, 1000), Rect::new(1345, 0, 2000, 1000)]] {
        let mut drawing = Drawing::new("case");
        drawing.add_all(Layer::Hvi, order);
        drawing.add(Layer::Diff, Rect::new(1000, 0, 1170, 170));
        let near = too_near(&drawing);
        assert_eq!(near.len(), 1);
        assert_eq!((near[0].1, near[0].2), (Rect::new(1345, 0, 2000, 1000), 175));
    }
}

#[test]
fn a_missing_or_garbled_description_fails() {
    assert!(findings(&root().join("tests/cases/thick_oxide_missing.toml")).is_err());
    assert!(findings(&root().join("tests/cases/thick_oxide_garbled.toml")).is_err());
}
