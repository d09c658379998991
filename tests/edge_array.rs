use std::path::PathBuf;

use revealspot::blocks::edge_array::{EdgeArray, EdgeArrayDescription};
use revealspot::drawing::Drawing;
use revealspot::geometry::Rect;
use revealspot::spacing::spaced;
use revealspot::tech::{Layer, MET1_ENCLOSES_VIA, MET1_ENCLOSES_VIA_ONE_WAY, MET1_SPACE};
use revealspot::blocks::edge_array::Side;
use revealspot::Built;

const SIZES: &str = "pair = { w = 19.2, l = 3.0 }\nmirror = { w = 28.0, l = 3.0 }\nladder = { w = 1.41, l = 2.25 }\n";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn built(text: &str) -> Result<Vec<Built>, String> {
    let description: revealspot::Description = toml::from_str(text).map_err(|error| error.to_string())?;
    revealspot::build(&description)
}

fn edge_table(rows: usize) -> String {
    format!("[[edge_array]]\n{SIZES}followers = 32\nrows = {rows}\n")
}

fn edge_array(rows: usize) -> Built {
    built(&edge_table(rows)).unwrap().remove(0)
}

fn description(rows: usize) -> EdgeArrayDescription {
    let table: toml::Table = toml::from_str(&edge_table(rows)).unwrap();
    table["edge_array"].as_array().unwrap()[0].clone().try_into().unwrap()
}

fn nets(built: &Built) -> Vec<(String, String, String)> {
    built.netlist.as_ref().unwrap().elements.iter().map(|element| (element.name.clone(), element.nets.join(" "), element.model.clone())).collect()
}

#[test]
fn the_follower_is_the_pixel_without_its_pnp() {
    let column = revealspot::read_description(&root().join("designs/column.toml")).unwrap();
    let pixel = revealspot::build(&column).unwrap().into_iter().find(|cell| cell.name == "pixel").unwrap();
    let follower = built(&format!(
        "[[follower]]\npair = {{ w = 4.8, l = 12.0 }}\nmirror = {{ w = 7.0, l = 12.0 }}\nladder = {{ w = 1.41, l = 2.25 }}\n"
    ))
    .unwrap()
    .remove(0);
    assert_eq!(follower.name, "follower_pair_w4p8_l12_mirror_w7_l12_ladder_w1p41_l2p25");
    assert_eq!(follower.netlist.as_ref().unwrap().ports, ["LO", "HI", "OUT", "TAIL", "VDD", "VSS"]);
    let wanted: Vec<(String, String, String)> = nets(&pixel).into_iter().filter(|(name, _, _)| name != "xq1").map(|(name, nets, model)| (name, nets.replace("tail", "TAIL"), model)).collect();
    assert_eq!(nets(&follower), wanted);
    let sizes = |cell: &Built| cell.netlist.as_ref().unwrap().elements.iter().filter(|element| element.name != "xq1").map(|element| element.parameters.clone()).collect::<Vec<_>>();
    assert_eq!(sizes(&follower), sizes(&pixel));
}

#[test]
fn the_edge_follower_takes_its_sizes() {
    let follower = built(&format!("[[follower]]\n{SIZES}")).unwrap().remove(0);
    let spice = follower.netlist.unwrap().spice("test");
    assert!(spice.contains("xm1 mirror tap TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=19.2 l=3"), "{spice}");
    assert!(spice.contains("xm4 OUT mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=28 l=3"), "{spice}");
    assert!(spice.contains("xrb tap HI VSS sky130_fd_pr__res_high_po w=1.41 l=2.25"), "{spice}");
    assert!(!spice.contains("pnp"));
    let labels: Vec<(String, Layer)> = follower.drawing.labels.iter().map(|label| (label.text.clone(), label.layer)).collect();
    assert!(labels.contains(&("TAIL".to_string(), Layer::Met2)));
}

#[test]
fn the_ladder_runs_through_the_followers_in_tap_order() {
    for rows in [1, 2, 3, 4, 5, 6, 8] {
        let array = edge_array(rows);
        let netlist = array.netlist.as_ref().unwrap();
        let mut ports = vec!["L0".to_string(), "LN".to_string(), "OUT".to_string()];
        ports.extend((0..32).map(|index| format!("TAIL{index}")));
        ports.extend(["VDD".to_string(), "VSS".to_string()]);
        assert_eq!(netlist.ports, ports);
        assert_eq!(netlist.elements.len(), 32);
        assert_eq!(netlist.children.len(), 1);
        for (index, element) in netlist.elements.iter().enumerate() {
            let low = if index == 0 { "L0".to_string() } else { format!("ladder{index}") };
            let high = if index == 31 { "LN".to_string() } else { format!("ladder{}", index + 1) };
            assert_eq!(element.nets, [low, high, "OUT".into(), format!("TAIL{index}"), "VDD".into(), "VSS".into()]);
            assert_eq!(element.model, netlist.children[0].name);
        }
    }
}

#[test]
fn neighbours_on_the_ladder_are_neighbours_in_the_array() {
    for rows in 1..=8 {
        let array = EdgeArray::from_description(&description(rows)).unwrap();
        let slots = array.slots();
        assert_eq!(slots.len(), 32);
        for (place, slot) in slots.iter().enumerate() {
            assert_eq!(slot.index, place);
            assert_eq!(slot.column, place / rows);
            assert!(slot.row < rows);
        }
        for pair in slots.windows(2) {
            let (before, after) = (pair[0], pair[1]);
            if before.column == after.column {
                // a straight link up or down the side where the one before leaves
                assert_eq!(before.row.abs_diff(after.row), 1, "rows {rows}: {before:?} {after:?}");
                assert_eq!(after.enters, before.leaves(), "rows {rows}: {before:?} {after:?}");
            } else if before.row == rows - 1 && after.row == rows - 1 && rows > 1 {
                // two heads that face each other across the columns' edge at the top
                assert_eq!(after.column, before.column + 1);
                assert_eq!((before.leaves(), after.enters), (Side::Right, Side::Left), "rows {rows}: {before:?} {after:?}");
            } else {
                // along the bottom row, by abutment or under it
                assert_eq!(after.column, before.column + 1);
                assert_eq!((before.row, after.row), (0, 0), "rows {rows}: {before:?} {after:?}");
            }
        }
        let last = slots[31];
        assert_eq!(last.column + 1, array.columns());
        assert!(last.leaves() == Side::Right || last.row == 0 || (32 % rows) % 2 == 0, "rows {rows}: {last:?}");
    }
}

#[test]
fn tail_pins_lie_in_order_along_the_bottom_edge() {
    for rows in 1..=8 {
        let array = edge_array(rows);
        let bounds = array.drawing.bounds().unwrap();
        assert_eq!((bounds.x0, bounds.y0), (0, 0));
        let mut last = None;
        for index in 0..32 {
            let pins: Vec<_> = array.drawing.labels.iter().filter(|label| label.text == format!("TAIL{index}")).collect();
            assert_eq!(pins.len(), 1, "rows {rows}: TAIL{index}");
            let pin = pins[0];
            assert_eq!(pin.layer, Layer::Met2);
            assert_eq!(pin.shape.y0, bounds.y0, "rows {rows}: TAIL{index} is not on the bottom edge");
            assert!(array.drawing.flat(Layer::Met2).iter().any(|rect| rect.contains(&pin.shape)), "rows {rows}: TAIL{index} has no metal 2 under it");
            if let Some(before) = last {
                assert!(pin.shape.x0 > before, "rows {rows}: TAIL{index} is out of order");
            }
            last = Some(pin.shape.x1);
        }
        let edge = |name: &str| array.drawing.labels.iter().find(|label| label.text == name).unwrap().shape;
        assert_eq!(edge("L0").x0, bounds.x0);
        assert_eq!(edge("LN").x1, bounds.x1);
    }
}

#[test]
fn the_fold_sets_the_length() {
    let length = |rows: usize| edge_array(rows).drawing.bounds().unwrap().width();
    let height = |rows: usize| edge_array(rows).drawing.bounds().unwrap().height();
    assert!(length(2) <= 200_000, "two rows are {} nm long", length(2));
    assert!(length(4) < length(3) && length(3) < length(2));
    assert!(height(2) < height(3) && height(3) < height(4));
}


#[test]
fn the_pixel_and_the_edge_follower_share_the_assembly() {
    let column = revealspot::read_description(&root().join("designs/column.toml")).unwrap();
    let pixel = revealspot::build(&column).unwrap().into_iter().find(|cell| cell.name == "pixel").unwrap();
    let follower = built("[[follower]]\npair = { w = 4.8, l = 12.0 }\nmirror = { w = 7.0, l = 12.0 }\nladder = { w = 1.41, l = 2.25 }\n").unwrap().remove(0);
    // the same pair, mirror and ladder rings, stacked the same way
    let rings = |drawing: &Drawing| {
        let mut taps: Vec<Rect> = drawing.flat(Layer::Tap);
        taps.sort_by_key(|rect| (rect.y0, rect.x0));
        let first = taps[0];
        taps.iter().map(|rect| (rect.y0 - first.y0, rect.height())).collect::<Vec<_>>()
    };
    let (pixel_rings, follower_rings) = (rings(&pixel.drawing), rings(&follower.drawing));
    for ring in follower_rings.iter().filter(|ring| ring.1 > 5_000) {
        assert!(pixel_rings.contains(ring), "{ring:?}");
    }
}

#[test]
fn refused_arrays_say_why() {
    let refused = |followers: usize, rows: usize| built(&format!("[[edge_array]]\n{SIZES}followers = {followers}\nrows = {rows}\n")).unwrap_err();
    assert!(refused(32, 0).contains("rows"));
    assert!(refused(32, 33).contains("rows"));
    assert!(refused(1, 1).contains("at least 2"));
    assert!(refused(32, 16).contains("met2.2"), "{}", refused(32, 16));
    let unknown = built(&format!("[[edge_array]]\n{SIZES}followers = 32\nrows = 2\ncolumns = 3\n")).unwrap_err();
    assert!(unknown.contains("columns"));
}

#[test]
fn a_follower_outside_the_model_bins_is_refused_by_rule() {
    let error = built("[[follower]]\npair = { w = 19.2, l = 0.3 }\nmirror = { w = 28.0, l = 3.0 }\nladder = { w = 1.41, l = 2.25 }\n").unwrap_err();
    assert!(error.contains("poly.13") || error.contains("bin"), "{error}");
    let error = built("[[follower]]\npair = { w = 19.2, l = 3.0 }\nmirror = { w = 28.0, l = 3.0 }\nladder = { w = 1.0, l = 2.25 }\n").unwrap_err();
    assert!(!error.is_empty());
}

/// The metal 1 that the array runs wholly below the bottom row's heads keeps met1.2 from the
/// followers' own metal 1 and from every via's pad, the links' on the heads included.
fn assert_strip_spaced(array: &Built) {
    let bottom = array.drawing.instances.iter().min_by_key(|instance| (instance.at.y, instance.at.x)).unwrap();
    let follower = &array.drawing.children[&bottom.cell];
    let heads: Vec<Rect> = follower.labels.iter().filter(|label| label.text == "LO" || label.text == "HI").map(|label| label.shape.moved(bottom.at)).collect();
    assert_eq!(heads.len(), 2, "{}", array.name);
    let below = heads.iter().map(|head| head.y0).min().unwrap();
    let strips: Vec<Rect> = array.drawing.shapes.iter().filter(|(layer, rect)| *layer == Layer::Met1 && rect.y1 < below).map(|(_, rect)| *rect).collect();
    let mut others: Vec<Rect> = Vec::new();
    for instance in &array.drawing.instances {
        let child = &array.drawing.children[&instance.cell];
        others.extend(child.flat(Layer::Met1).iter().map(|rect| instance.orient.rect(rect).moved(instance.at)));
    }
    others.extend(array.drawing.flat(Layer::Via).iter().map(|cut| cut.grow_xy(MET1_ENCLOSES_VIA_ONE_WAY.value, MET1_ENCLOSES_VIA.value)));
    for strip in &strips {
        for other in &others {
            assert!(spaced(strip, other, MET1_SPACE.value), "{}: the strip {strip:?} comes within {} nm of {other:?}", array.name, MET1_SPACE.value);
        }
    }
}

#[test]
fn the_strip_under_the_heads_clears_the_link_pads_of_a_narrow_ladder() {
    let text = std::fs::read_to_string(root().join("designs/library.toml")).unwrap();
    let array = built(&text).unwrap().into_iter().find(|cell| cell.name == "edge_array_2_r2_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w0p35_l2p25").unwrap();
    assert!(array.drawing.shapes.iter().any(|(layer, _)| *layer == Layer::Via), "the array draws no link");
    assert_strip_spaced(&array);
}

#[test]
fn the_strip_keeps_its_spacing_at_every_ladder_width_and_fold() {
    for width in ["0.35", "0.69", "1.41", "2.85", "5.73"] {
        let mut text = String::new();
        for (followers, rows) in [(2, 1), (3, 1), (2, 2), (4, 2), (3, 3), (4, 3), (6, 3), (5, 4)] {
            text.push_str(&format!("[[edge_array]]\npair = {{ w = 18.3, l = 3.0 }}\nmirror = {{ w = 28.0, l = 3.0 }}\nladder = {{ w = {width}, l = 2.25 }}\nfollowers = {followers}\nrows = {rows}\n"));
        }
        for array in built(&text).unwrap() {
            assert_strip_spaced(&array);
        }
    }
}

const DEGENERATED: &str = "pair = { w = 48.8, l = 1.0 }\nmirror = { w = 28.0, l = 3.0 }\nladder = { w = 1.41, l = 2.25 }\ndegeneration = { w = 0.35, l = 3.0 }\n";
const DEGENERATED_NAME: &str = "follower_pair_w48p8_l1_mirror_w28_l3_ladder_w1p41_l2p25_degeneration_w0p35_l3";

#[test]
fn the_degenerated_follower_puts_a_resistor_on_each_source() {
    let follower = built(&format!("[[follower]]\n{DEGENERATED}")).unwrap().remove(0);
    assert_eq!(follower.name, DEGENERATED_NAME);
    let netlist = follower.netlist.as_ref().unwrap();
    assert_eq!(netlist.ports, ["LO", "HI", "OUT", "TAIL", "VDD", "VSS"]);
    let spice = netlist.spice("test");
    let devices: Vec<&str> = spice.lines().filter(|line| line.starts_with('x')).collect();
    assert_eq!(
        devices,
        [
            "xm1 mirror tap s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=48.8 l=1",
            "xm2 OUT OUT s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=48.8 l=1",
            "xr1 s1 TAIL VSS sky130_fd_pr__res_high_po w=0.35 l=3",
            "xr2 s2 TAIL VSS sky130_fd_pr__res_high_po w=0.35 l=3",
            "xm3 mirror mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=28 l=3",
            "xm4 OUT mirror VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=28 l=3",
            "xra LO tap VSS sky130_fd_pr__res_high_po w=1.41 l=2.25",
            "xrb tap HI VSS sky130_fd_pr__res_high_po w=1.41 l=2.25",
        ]
    );
    let tail = follower.drawing.labels.iter().find(|label| label.text == "TAIL").unwrap();
    assert_eq!((tail.layer, tail.shape.y0), (Layer::Met2, 0));
}

#[test]
fn the_degenerated_edge_array_is_named_for_its_follower_and_keeps_its_pins() {
    let array = built(&format!("[[edge_array]]\n{DEGENERATED}followers = 32\nrows = 2\n")).unwrap().remove(0);
    assert_eq!(array.name, format!("edge_array_32_r2_{DEGENERATED_NAME}"));
    let netlist = array.netlist.as_ref().unwrap();
    assert_eq!(netlist.children[0].name, DEGENERATED_NAME);
    assert!(netlist.elements.iter().all(|element| element.model == DEGENERATED_NAME));
    let mut last = None;
    for index in 0..32 {
        let pin = array.drawing.labels.iter().find(|label| label.text == format!("TAIL{index}")).unwrap();
        assert_eq!((pin.layer, pin.shape.y0), (Layer::Met2, 0), "TAIL{index}");
        if let Some(before) = last {
            assert!(pin.shape.x0 > before, "TAIL{index} is out of order");
        }
        last = Some(pin.shape.x1);
    }
    let plain = built(&format!("[[edge_array]]\n{SIZES}followers = 2\nrows = 2\n")).unwrap().remove(0);
    assert!(!plain.name.contains("degeneration"));
}

#[test]
fn degeneration_past_its_limits_is_refused_by_rule() {
    let with = |resistor: &str| built(&format!("[[follower]]\npair = {{ w = 48.8, l = 1.0 }}\nmirror = {{ w = 28.0, l = 3.0 }}\nladder = {{ w = 1.41, l = 2.25 }}\ndegeneration = {resistor}\n"));
    let short = with("{ w = 0.35, l = 0.505 }").unwrap_err();
    assert!(short.contains("degeneration") && short.contains("rpm.1b+licon.8a"), "{short}");
    assert!(with("{ w = 0.5, l = 3.0 }").unwrap_err().contains("no width of the sky130_fd_pr__res_high_po model"));
    assert!(with("{ w = 0.35, l = 3.002 }").unwrap_err().contains("grid"));
    // the resistors' middle head then lies left of the tap's wire, and the tail has no way down
    assert!(with("{ w = 0.35, l = 0.51 }").unwrap_err().contains("met2.2"));
    assert!(with("{ w = 0.35, l = 3.0 }").is_ok());
    for garbled in ["{ w = 0.35 }", "{ w = 0.35, l = 3.0, segments = 2 }", "3.0", "{ w = \"wide\", l = 3.0 }"] {
        assert!(with(garbled).is_err(), "{garbled} was accepted");
    }
}
