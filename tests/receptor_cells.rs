use revealspot::devices::receptor::{ReceptorCell, ReceptorDescription};
use revealspot::drawing::Drawing;
use revealspot::geometry::{Nm, Point, Rect, GRID};
use revealspot::primitives::tiled::ArrayCell;
use revealspot::r#abstract::{Direction, Use};
use revealspot::spacing::extent;
use revealspot::tech::*;
use revealspot::{Built, Generator};

const X_CELL: &str = "receptor_x_window1p675_x1p635";
const Y_CELL: &str = "receptor_y_window1p675_x1p635";

const TILE: &str = r#"
[[receptor]]
axis = "x"
window = 1.675
window_x = 1.635

[[receptor]]
axis = "y"
window = 1.675
window_x = 1.635

[[receptor]]
axis = "x"

[[receptor]]
axis = "y"

[[array]]
cells = ["receptor_x_window1p675_x1p635", "receptor_y_window1p675_x1p635"]
pattern = "checkerboard"
columns = 4
rows = 4

[[array]]
cells = ["receptor_x_window1p675_x1p635", "receptor_y_window1p675_x1p635"]
pattern = "checkerboard"
columns = 32
rows = 32

[[array]]
cell = "receptor_x_window0"
columns = 2
rows = 3
"#;

const CHECKER: &str = "array_4x4_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635";

fn receptor(axis: &str, window: f64, window_x: Option<f64>) -> Result<ReceptorCell, String> {
    ReceptorCell::from_description(&ReceptorDescription { name: None, axis: axis.into(), window, window_x })
}

fn built(text: &str) -> Result<Vec<Built>, String> {
    let description: revealspot::Description = toml::from_str(text).map_err(|error| error.to_string())?;
    revealspot::build(&description)
}

fn cell<'a>(cells: &'a [Built], name: &str) -> &'a Built {
    cells.iter().find(|cell| cell.name == name).unwrap_or_else(|| panic!("no {name}"))
}

fn tile_receptors() -> [ReceptorCell; 2] {
    [receptor("x", 1.675, Some(1.635)).unwrap(), receptor("y", 1.675, Some(1.635)).unwrap()]
}

/// Area of the union of `covers` inside `within`, counted on the 5 nm grid.
fn covered_nm2(within: &Rect, covers: &[Rect]) -> i128 {
    let (columns, rows) = ((within.width() / GRID) as usize, (within.height() / GRID) as usize);
    let mut marked = vec![false; columns * rows];
    for cover in covers {
        let x0 = ((cover.x0.max(within.x0) - within.x0) / GRID) as usize;
        let x1 = ((cover.x1.min(within.x1) - within.x0).max(0) / GRID) as usize;
        let y0 = ((cover.y0.max(within.y0) - within.y0) / GRID) as usize;
        let y1 = ((cover.y1.min(within.y1) - within.y0).max(0) / GRID) as usize;
        for row in y0..y1.max(y0) {
            for column in x0..x1.max(x0) {
                marked[row * columns + column] = true;
            }
        }
    }
    marked.iter().filter(|each| **each).count() as i128 * (GRID * GRID) as i128
}

fn metal(drawing: &Drawing) -> Vec<Rect> {
    [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3].iter().flat_map(|layer| drawing.flat(*layer)).collect()
}

#[test]
fn names_follow_the_parameters() {
    let [x, y] = tile_receptors();
    assert_eq!(x.name(), X_CELL);
    assert_eq!(y.name(), Y_CELL);
    assert_eq!(receptor("x", 0.4, Some(2.1)).unwrap().name(), "receptor_x_window0p4_x2p1");
    assert_eq!(receptor("y", 1.7, None).unwrap().name(), "receptor_y_window1p7");
    let named = ReceptorCell::from_description(&ReceptorDescription { name: Some("photo_x".into()), axis: "x".into(), window: 1.0, window_x: None }).unwrap();
    assert_eq!(named.name(), "photo_x");
    let cells = built(TILE).unwrap();
    assert!(cells.iter().any(|each| each.name == CHECKER));
    assert!(cells.iter().any(|each| each.name == "array_32x32_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635"));
    assert!(cells.iter().any(|each| each.name == "array_2x3_receptor_x_window0"));
}

#[test]
fn an_axis_other_than_x_or_y_is_refused() {
    for axis in ["z", "X", ""] {
        let error = receptor(axis, 1.0, None).unwrap_err();
        assert!(error.contains("neither x") && error.contains("nor y"), "{error}");
    }
    let error = built("[[receptor]]\naxis = \"xy\"\n").unwrap_err();
    assert!(error.contains("neither x"), "{error}");
    assert!(receptor("x", -0.1, None).is_err());
    assert!(receptor("x", 1.002, None).unwrap_err().contains("5 nm"));
}

#[test]
fn ports_and_the_emitter_line() {
    let [x, y] = tile_receptors();
    for cell in [&x, &y] {
        let ports = cell.ports();
        let names: Vec<&str> = ports.iter().map(|port| port.name.as_str()).collect();
        assert_eq!(names, ["X", "Y", "B", "C"]);
        assert_eq!(ports[0].usage, Use::Signal);
        assert_eq!(ports[1].usage, Use::Signal);
        assert_eq!(ports[2].direction, Direction::Input);
        assert_eq!(ports[2].array_name.as_deref(), Some("PH"));
        assert_eq!(ports[3].usage, Use::Ground);
        let drawing = cell.drawing().unwrap();
        let layers: Vec<(&str, Layer)> = drawing.labels.iter().map(|label| (label.text.as_str(), label.layer)).collect();
        assert_eq!(layers, [("X", Layer::Met2), ("Y", Layer::Met3), ("B", Layer::Met1), ("C", Layer::Met1)]);
    }
    let element = |cell: &ReceptorCell| cell.netlist().elements[0].clone();
    assert_eq!(element(&x).nets, ["C", "B", "X"]);
    assert_eq!(element(&y).nets, ["C", "B", "Y"]);
    assert_eq!(element(&x).model, PNP);
    assert_eq!(x.netlist().elements.len(), 1);
    let text = x.netlist().spice("test");
    assert!(text.contains(".subckt receptor_x_window1p675_x1p635 X Y B C\nxq1 C B X sky130_fd_pr__pnp_05v5_W0p68L0p68\n"), "{text}");

    // only the x receptor's emitter reaches metal 2 of the X line, and only the y receptor has a via 2
    let xd = x.draw(X_CELL).unwrap();
    let yd = y.draw(Y_CELL).unwrap();
    assert!(xd.drawing.flat(Layer::Met2).iter().any(|rect| rect != &xd.x_line && rect.overlaps(&xd.x_line.grow(1))));
    assert!(!yd.drawing.flat(Layer::Met2).iter().any(|rect| rect != &yd.x_line && rect.overlaps(&yd.x_line.grow(MET2_SPACE.value - 1))));
    assert!(xd.drawing.flat(Layer::Via2).is_empty());
    let cut = yd.drawing.flat(Layer::Via2);
    assert_eq!(cut.len(), 1);
    assert!(yd.y_line.contains(&cut[0].grow(MET3_ENCLOSES_VIA2.value)));
}

#[test]
fn lines_reach_both_edges_at_the_same_places() {
    let [x, y] = tile_receptors();
    let (xd, yd) = (x.draw(X_CELL).unwrap(), y.draw(Y_CELL).unwrap());
    assert_eq!(xd.outline, yd.outline);
    assert_eq!(xd.x_line, yd.x_line);
    assert_eq!(xd.y_line, yd.y_line);
    for layout in [&xd, &yd] {
        let outline = layout.outline;
        assert_eq!(layout.drawing.bounds(), Some(outline));
        assert_eq!(outline, layout.well.grow(NWELL_SPACE.value / 2));
        assert_eq!((layout.x_line.y0, layout.x_line.y1), (outline.y0, outline.y1));
        assert_eq!((layout.y_line.x0, layout.y_line.x1), (outline.x0, outline.x1));
        assert_eq!(layout.x_line.width(), MET2_WIDTH.value);
        assert!(layout.y_line.height() >= MET3_WIDTH.value);
        assert!(layout.y_line.area() >= MET3_AREA.value as i128);
        // the lines run over the ring, outside the well
        assert!(layout.x_line.x1 < layout.well.x0 && layout.x_line.x0 > outline.x0);
        assert!(layout.y_line.y1 < layout.well.y0 && layout.y_line.y0 > outline.y0);
    }
}

#[test]
fn no_metal_over_the_window_but_the_pnp_and_its_drop() {
    let [x, y] = tile_receptors();
    let mut exposed = Vec::new();
    for (cell, name) in [(&x, X_CELL), (&y, Y_CELL)] {
        let layout = cell.draw(name).unwrap();
        let well = layout.well;
        assert!(layout.drawing.flat(Layer::Met3).iter().all(|rect| !rect.overlaps(&well)), "{name}: metal 3 over the well");
        assert!(layout.drawing.flat(Layer::Via2).iter().all(|rect| !rect.overlaps(&well)), "{name}: via 2 over the well");
        // the emitter's and base's metal and one metal 2 drop of the least width
        let emitter = layout.drawing.flat(Layer::Diff)[0];
        let over: Vec<Rect> = layout.drawing.flat(Layer::Met2).into_iter().filter(|rect| rect.overlaps(&well)).collect();
        for rect in &over {
            assert!(emitter.contains(rect) || (rect.width() == MET2_WIDTH.value && rect.y0 < well.y0 && rect.y1 <= emitter.centre().y), "{name}: metal 2 {rect:?} over the well");
        }
        let open = well.area() - covered_nm2(&well, &metal(&layout.drawing));
        exposed.push(open);
        assert!(open >= 20_500_000, "{name}: {} um2 exposed", open as f64 / 1e6);
        for layer in [Layer::FillObsM1, Layer::FillObsM2, Layer::FillObsM3, Layer::FillObsM4, Layer::FillObsM5] {
            assert!(layout.drawing.flat(layer).iter().any(|block| block == &layout.outline), "{name}: {layer:?}");
        }
    }
    assert_eq!(exposed[0], exposed[1], "both receptors expose the same area");
}

#[test]
fn the_checkerboard_places_x_where_i_plus_j_is_even() {
    let cells = built(TILE).unwrap();
    let board = cell(&cells, CHECKER);
    let outline = cell(&cells, X_CELL).drawing.bounds().unwrap();
    let placed: Vec<(&str, Point)> = board.drawing.instances.iter().map(|instance| (instance.cell.as_str(), instance.at)).collect();
    assert_eq!(placed.len(), 16);
    let origin = placed[0].1;
    for row in 0..4 {
        for column in 0..4 {
            let at = Point::new(origin.x + column as Nm * outline.width(), origin.y + row as Nm * outline.height());
            let expected = if (column + row) % 2 == 0 { X_CELL } else { Y_CELL };
            assert!(placed.contains(&(expected, at)), "{expected} missing at {column}, {row}");
        }
    }
    let netlist = board.netlist.as_ref().unwrap();
    for element in &netlist.elements {
        let (column, row) = element.name[1..].split_once('_').unwrap();
        let (column, row): (usize, usize) = (column.parse().unwrap(), row.parse().unwrap());
        let expected = if (column + row) % 2 == 0 { X_CELL } else { Y_CELL };
        assert_eq!(element.model, expected);
        assert_eq!(element.nets, [format!("X{column}"), format!("Y{row}"), format!("PH_{column}_{row}"), "C".to_string()]);
    }
    let children: Vec<&str> = netlist.children.iter().map(|child| child.name.as_str()).collect();
    assert_eq!(children, [X_CELL, Y_CELL]);
}

#[test]
fn checkerboard_ports_are_lines_bases_and_one_collector() {
    let cells = built(TILE).unwrap();
    let board = cell(&cells, CHECKER);
    let names: Vec<String> = board.ports.iter().map(|port| port.name.clone()).collect();
    let mut expected: Vec<String> = (0..4).map(|column| format!("X{column}")).collect();
    expected.extend((0..4).map(|row| format!("Y{row}")));
    for row in 0..4 {
        expected.extend((0..4).map(|column| format!("PH_{column}_{row}")));
    }
    expected.push("C".into());
    assert_eq!(names, expected);
    assert!(board.ports.iter().all(|port| port.array_name.is_none()));
    assert_eq!(board.netlist.as_ref().unwrap().ports, expected);

    // the single-cell array names its lines alike, with the pass-through line too
    let plain = cell(&cells, "array_2x3_receptor_x_window0");
    let names: Vec<&str> = plain.ports.iter().map(|port| port.name.as_str()).collect();
    assert_eq!(names, ["X0", "X1", "Y0", "Y1", "Y2", "PH_0_0", "PH_1_0", "PH_0_1", "PH_1_1", "PH_0_2", "PH_1_2", "C"]);
}

#[test]
fn the_lines_run_unbroken_across_the_array() {
    let cells = built(TILE).unwrap();
    let board = cell(&cells, CHECKER);
    let bounds = board.drawing.bounds().unwrap();
    assert_eq!(bounds.x0, 0);
    assert_eq!(bounds.y0, 0);
    for (text, layer, vertical) in [("X", Layer::Met2, true), ("Y", Layer::Met3, false)] {
        for index in 0..4 {
            let name = format!("{text}{index}");
            let labels: Vec<Rect> = board.drawing.labels.iter().filter(|label| label.text == name).map(|label| label.shape).collect();
            assert_eq!(labels.len(), 1, "{name} is labelled once, along its whole run");
            let line = labels[0];
            let (from, to) = if vertical { (line.y0, line.y1) } else { (line.x0, line.x1) };
            assert_eq!((from, to), if vertical { (bounds.y0, bounds.y1) } else { (bounds.x0, bounds.x1) }, "{name} runs edge to edge");

            // the metal under the label covers it without a gap
            let across = |rect: &Rect| if vertical { (rect.x0, rect.x1) } else { (rect.y0, rect.y1) };
            let mut pieces: Vec<Rect> = board.drawing.flat(layer).into_iter().filter(|rect| rect.overlaps(&line) && across(rect).0 <= across(&line).0 && across(rect).1 >= across(&line).1).collect();
            pieces.sort_by_key(|piece| if vertical { piece.y0 } else { piece.x0 });
            let mut reach = from;
            for piece in &pieces {
                let (start, end) = if vertical { (piece.y0, piece.y1) } else { (piece.x0, piece.x1) };
                assert!(start <= reach, "{name} is broken at {reach}");
                reach = reach.max(end);
            }
            assert!(reach >= to, "{name} stops short at {reach}");
        }
    }
    assert_eq!(board.drawing.labels.iter().filter(|label| label.text == "C").count(), 1);
}

#[test]
fn the_arrays_stand_at_one_pitch() {
    let cells = built(TILE).unwrap();
    let x = cell(&cells, X_CELL);
    let y = cell(&cells, Y_CELL);
    let outline = x.drawing.bounds().unwrap();
    let board = ArrayCell::new(None, x, Some(y), 4, 4).unwrap();
    assert_eq!((board.x.pitch, board.y.pitch), (outline.width(), outline.height()));
    let well = extent(&x.drawing, Layer::Nwell).unwrap();
    assert_eq!(board.x.pitch, well.width() + NWELL_SPACE.value);
    assert_eq!(board.y.pitch, well.height() + NWELL_SPACE.value);
    assert_eq!(board.common, ["C"]);

    let large = cell(&cells, "array_32x32_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635");
    let size = large.drawing.bounds().unwrap();
    assert_eq!((size.width(), size.height()), (32 * outline.width(), 32 * outline.height()));
    assert!(size.width() < 200_000 && size.height() < 200_000);
    assert_eq!(large.ports.len(), 32 + 32 + 1024 + 1);
    assert_eq!(large.netlist.as_ref().unwrap().elements.len(), 1024);
}


#[test]
fn checkerboard_tables_are_refused_when_they_cannot_be_built() {
    let receptors = "[[receptor]]\naxis = \"x\"\n[[receptor]]\naxis = \"y\"\n[[receptor]]\naxis = \"y\"\nwindow = 1.0\n";
    let table = |keys: &str| format!("{receptors}[[array]]\ncolumns = 2\nrows = 2\n{keys}\n");
    let refused = |keys: &str| built(&table(keys)).unwrap_err();

    let error = refused("cells = [\"receptor_x_window0\", \"receptor_y_window0\"]");
    assert!(error.contains("needs a pattern"), "{error}");
    let error = refused("cell = \"receptor_x_window0\"\ncells = [\"receptor_x_window0\", \"receptor_y_window0\"]\npattern = \"checkerboard\"");
    assert!(error.contains("either cell or cells"), "{error}");
    let error = refused("cell = \"receptor_x_window0\"\npattern = \"checkerboard\"");
    assert!(error.contains("not cell"), "{error}");
    let error = refused("cells = [\"receptor_x_window0\"]\npattern = \"checkerboard\"");
    assert!(error.contains("two cells"), "{error}");
    let error = refused("cells = [\"receptor_x_window0\", \"receptor_y_window0\"]\npattern = \"stripes\"");
    assert!(error.contains("checkerboard"), "{error}");
    let error = refused("cells = [\"receptor_x_window0\", \"receptor_y_window1\"]\npattern = \"checkerboard\"");
    assert!(error.contains("different outlines"), "{error}");
    let error = refused("cells = [\"receptor_x_window0\", \"nothing\"]\npattern = \"checkerboard\"");
    assert!(error.contains("nothing"), "{error}");
    let error = refused("columns = 3");
    assert!(error.contains("columns"), "{error}");

    let made = built(&table("cells = [\"receptor_x_window0\", \"receptor_y_window0\"]\npattern = \"checkerboard\"\nname = \"board\"")).unwrap();
    assert!(made.iter().any(|each| each.name == "board"));
}
