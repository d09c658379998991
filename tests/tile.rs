use std::path::PathBuf;

use revealspot::drawing::Orient;
use revealspot::geometry::{Point, Rect};
use revealspot::spacing::spaced;
use revealspot::tech::{Layer, MET2_SPACE, MET2_WIDE, MET2_WIDE_SPACE};
use revealspot::Built;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn tile_text() -> String {
    std::fs::read_to_string(root().join("designs/tile.toml")).unwrap()
}

fn built(text: &str) -> Result<Vec<Built>, String> {
    let description: revealspot::Description = toml::from_str(text).map_err(|error| error.to_string())?;
    revealspot::build(&description)
}

fn tile() -> Built {
    built(&tile_text()).unwrap().into_iter().find(|cell| cell.name == "tile").unwrap()
}

#[test]
fn ports_are_the_architectures_in_the_testbenchs_order() {
    let tile = tile();
    let names: Vec<&str> = tile.ports.iter().map(|port| port.name.as_str()).collect();
    assert_eq!(names.len(), 6 + 1024 + 2);
    assert_eq!(names[..8], ["X0", "XN", "Y0", "YN", "OUTX", "OUTY", "PH_0_0", "PH_0_1"]);
    assert_eq!(names[6 + 32], "PH_1_0");
    assert_eq!(names[names.len() - 3..], ["PH_31_31", "VDD", "VSS"]);
    assert_eq!(tile.netlist.as_ref().unwrap().ports, names);
    for port in &names {
        assert!(tile.drawing.labels.iter().any(|label| label.text == *port), "{port} has no label in the top cell");
    }
}

#[test]
fn lines_are_the_edge_arrays_tails() {
    let tile = tile();
    let netlist = tile.netlist.unwrap();
    let element = |name: &str| netlist.elements.iter().find(|element| element.name == name).unwrap();
    let receptors = element("xreceptors");
    assert_eq!(receptors.nets[0], "line_x0");
    assert_eq!(receptors.nets[31], "line_x31");
    assert_eq!(receptors.nets[32], "line_y0");
    assert_eq!(receptors.nets[63], "line_y31");
    assert_eq!(receptors.nets[64], "PH_0_0");
    assert_eq!(receptors.nets[65], "PH_1_0");
    assert_eq!(receptors.nets.last().unwrap(), "VSS");
    for (name, axis, ends) in [("xedge_x", "x", ["X0", "XN", "OUTX"]), ("xedge_y", "y", ["Y0", "YN", "OUTY"])] {
        let edge = element(name);
        assert_eq!(edge.nets[..3], ends);
        assert_eq!(edge.nets[3], format!("line_{axis}0"));
        assert_eq!(edge.nets[34], format!("line_{axis}31"));
        assert_eq!(edge.nets[35..], ["VDD", "VSS"]);
    }
    assert_eq!(netlist.elements.len(), 3);
}

#[test]
fn edge_arrays_are_turned_to_face_the_receptors() {
    let tile = tile();
    let orients: Vec<(Orient, String)> = tile.drawing.instances.iter().map(|instance| (instance.orient, instance.cell.clone())).collect();
    assert_eq!(orients.len(), 3);
    assert!(orients[0].1.starts_with("array_32x32_checker_receptor_x"));
    assert_eq!(orients[1].0, Orient::MX);
    assert_eq!(orients[2].0, Orient::R90);
    assert_eq!(orients[1].1, orients[2].1);
}

#[test]
fn every_x_tail_reaches_its_line_on_metal_2() {
    let tile = tile();
    let metal = tile.drawing.flat(Layer::Met2);
    let receptors = &tile.drawing.instances[0];
    let array = &tile.drawing.children[&receptors.cell];
    for index in [0, 13, 31] {
        let piece = array.labels.iter().find(|label| label.text == format!("X{index}") && label.shape.y0 == 0).unwrap().shape.moved(receptors.at);
        // follow the fan down from the line until no more metal touches
        let mut reached = vec![piece];
        loop {
            let before = reached.len();
            for rect in &metal {
                if !reached.contains(rect) && reached.iter().any(|known| known.overlaps(rect) || touches(known, rect)) && rect.y1 <= piece.y0 + 1 {
                    reached.push(*rect);
                }
            }
            if reached.len() == before {
                break;
            }
        }
        let edge = &tile.drawing.instances[1];
        let child = &tile.drawing.children[&edge.cell];
        let tail = child.labels.iter().find(|label| label.text == format!("TAIL{index}")).unwrap().shape;
        let tail = edge.orient.rect(&tail).moved(edge.at);
        assert!(reached.iter().any(|rect| touches(rect, &tail) || rect.overlaps(&tail)), "line X{index} does not reach its tail");
    }
}

fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

#[test]
fn orient_turns_and_mirrors_as_gds_does() {
    assert_eq!(Orient::R90.point(Point::new(3, 1)), Point::new(-1, 3));
    assert_eq!(Orient::MX.point(Point::new(3, 1)), Point::new(3, -1));
    let turned_back = Orient { mirrored: true, quarters: 1 };
    assert_eq!(turned_back.point(Point::new(3, 1)), Point::new(1, 3));
    assert_eq!(Orient::R90.rect(&Rect::new(0, 0, 20, 10)), Rect::new(-10, 0, 0, 20));
}

#[test]
fn tile_needs_a_square_receptor_array() {
    let text = tile_text().replace("columns = 32\nrows = 32", "columns = 32\nrows = 31");
    let text = text.replace("array_32x32_checker", "array_32x31_checker");
    let error = built(&text).unwrap_err();
    assert!(error.contains("32 X lines and 31 Y lines"), "{error}");
}

#[test]
fn tile_needs_a_tail_for_every_line() {
    let text = tile_text().replace("followers = 32", "followers = 30").replace("edge_array_32_r2", "edge_array_30_r2");
    let error = built(&text).unwrap_err();
    assert!(error.contains("30 tails for 32 lines"), "{error}");
}

#[test]
fn tile_refuses_a_cell_that_is_not_in_the_description() {
    let text = tile_text().replace("edge = \"edge_array_32_r2", "edge = \"nokit_edge_array_32_r2");
    let error = built(&text).unwrap_err();
    assert!(error.contains("which no cell of the description is"), "{error}");
}

#[test]
fn tile_refuses_a_receptor_array_as_its_edge() {
    let receptors = "array_32x32_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635";
    let text = tile_text().replace("edge = \"edge_array_32_r2_follower_pair_w48p8_l1_mirror_w28_l3_ladder_w1p41_l2p25_degeneration_w0p35_l2p25\"", &format!("edge = \"{receptors}\""));
    let error = built(&text).unwrap_err();
    assert!(error.contains("has no port L0, so it is no edge array"), "{error}");
}

fn case_tile(name: &str) -> Built {
    let text = std::fs::read_to_string(root().join("tests/cases").join(name)).unwrap();
    built(&text).unwrap().into_iter().find(|cell| cell.name.starts_with("tile_")).unwrap()
}

/// The metal 2 joined to a shape through shapes that overlap or touch.
fn joined(metal: &[Rect], seed: &Rect) -> Vec<Rect> {
    let mut found: Vec<Rect> = metal.iter().filter(|rect| touches(rect, seed)).copied().collect();
    loop {
        let before = found.len();
        for rect in metal {
            if !found.contains(rect) && found.iter().any(|known| touches(known, rect)) {
                found.push(*rect);
            }
        }
        if found.len() == before {
            return found;
        }
    }
}

/// The bounds of the y and the x edge array as placed in the tile.
fn edge_bounds(tile: &Built) -> (Rect, Rect) {
    let placed = |index: usize| {
        let instance = &tile.drawing.instances[index];
        let bounds = tile.drawing.children[&instance.cell].bounds().unwrap();
        instance.orient.rect(&bounds).moved(instance.at)
    };
    (placed(2), placed(1))
}

/// Each supply's metal 2 joins its strap in the x array to its strap in the y array, reaches no
/// tail, and keeps met2.2 from all other metal 2, the other supply's included.
fn assert_supplies_apart(tile: &Built) {
    let metal = tile.drawing.flat(Layer::Met2);
    let instance = &tile.drawing.instances[2];
    let y_array = &tile.drawing.children[&instance.cell];
    let mut tails = Vec::new();
    for placed in &tile.drawing.instances[1..] {
        let child = &tile.drawing.children[&placed.cell];
        tails.extend(child.labels.iter().filter(|label| label.text.starts_with("TAIL")).map(|label| placed.orient.rect(&label.shape).moved(placed.at)));
    }
    assert_eq!(tails.len(), 2 * (tile.ports.len() - 8).isqrt());
    let mut nets = Vec::new();
    for port in ["VDD", "VSS"] {
        let pin = tile.drawing.labels.iter().find(|label| label.text == port).unwrap().shape;
        let net = joined(&metal, &pin);
        let far = y_array.labels.iter().find(|label| label.text == port).unwrap().shape;
        let far = instance.orient.rect(&far).moved(instance.at);
        assert!(net.iter().any(|rect| touches(rect, &far)), "{port} of the x array does not reach {port} of the y array");
        assert!(!net.iter().any(|rect| tails.iter().any(|tail| touches(rect, tail))), "{port} reaches a tail");
        for rect in &net {
            for other in metal.iter().filter(|other| !net.contains(other)) {
                assert!(spaced(rect, other, MET2_SPACE.value), "{port} at {rect:?} comes within {} nm of {other:?}", MET2_SPACE.value);
            }
        }
        nets.push(net);
    }
    assert!(nets[0].iter().all(|rect| !nets[1].contains(rect)), "VDD and VSS share metal 2");
}

#[test]
fn y_array_reaching_below_the_x_array_keeps_the_supplies_apart() {
    let tile = case_tile("tile_2x2_ladder30.toml");
    let (y_array, x_array) = edge_bounds(&tile);
    assert!(y_array.y0 < x_array.y0, "the y array no longer reaches below the x array");
    assert_supplies_apart(&tile);
}

#[test]
fn y_array_ending_above_the_x_array_keeps_the_supplies_apart() {
    let tile = case_tile("tile_2x2_ladder20.toml");
    let (y_array, x_array) = edge_bounds(&tile);
    assert!(y_array.y0 > x_array.y0 && y_array.y0 < x_array.y1, "the y array no longer ends beside the x array");
    assert_supplies_apart(&tile);
}

#[test]
fn x_fan_over_the_corner_keeps_the_supplies_apart() {
    let tile = case_tile("tile_4x4_rows4.toml");
    let (y_array, x_array) = edge_bounds(&tile);
    assert!(y_array.y0 > x_array.y1, "the y array no longer ends above the x array");
    assert_supplies_apart(&tile);
}

#[test]
fn the_projects_tile_keeps_the_supplies_apart() {
    assert_supplies_apart(&tile());
}

#[test]
fn x_fan_keeps_the_wide_spacing_from_the_receptors_fill_block() {
    let tile = case_tile("tile_8x8_rows8.toml");
    let receptors = &tile.drawing.instances[0];
    let array = &tile.drawing.children[&receptors.cell];
    let bounds = array.bounds().unwrap().moved(receptors.at);
    let blocks = array.flat(Layer::FillObsM2);
    assert!(blocks.iter().any(|block| block.y0 == 0 && block.width() > MET2_WIDE.value && block.height() > MET2_WIDE.value), "the receptors' fill block no longer covers their bottom edge");
    let lines: Vec<Rect> = array.labels.iter().filter(|label| label.text.starts_with('X') && label.shape.y0 == 0).map(|label| label.shape.moved(receptors.at)).collect();
    assert_eq!(lines.len(), 8);

    // within met2.3b of the block's edge, the fan has only the stems that land on their lines
    let near: Vec<Rect> = tile
        .drawing
        .shapes
        .iter()
        .filter(|(layer, rect)| *layer == Layer::Met2 && rect.x1 > bounds.x0 && rect.x0 < bounds.x1 && rect.y1 <= bounds.y0 && bounds.y0 - rect.y1 < MET2_WIDE_SPACE.value)
        .map(|(_, rect)| *rect)
        .collect();
    for rect in &near {
        assert!(rect.y1 == bounds.y0 && lines.iter().any(|line| line.x0 == rect.x0 && line.x1 == rect.x1), "{rect:?} comes within {} nm of the fill block without landing on a line", MET2_WIDE_SPACE.value);
    }
    assert_eq!(near.len(), 8);
}

#[test]
fn tiles_of_8_lines_build_at_every_row_count() {
    let text = std::fs::read_to_string(root().join("tests/cases/tile_8x8_rows8.toml")).unwrap();
    for rows in 1..=8 {
        let text = text.replace("rows = 8\n\n[[tile]]", &format!("rows = {rows}\n\n[[tile]]")).replace("edge_array_8_r8_", &format!("edge_array_8_r{rows}_"));
        let cells = built(&text).unwrap_or_else(|error| panic!("{rows} rows: {error}"));
        assert!(cells.iter().any(|cell| cell.name.starts_with(&format!("tile_array_8x8_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635_edge_array_8_r{rows}_"))));
    }
}
