use std::path::{Path, PathBuf};
use std::process::Command;

use revealspot::geometry::Rect;
use revealspot::tech::Layer;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn pixel() -> revealspot::Built {
    let description = revealspot::read_description(&root().join("designs/column.toml")).unwrap();
    revealspot::build(&description).unwrap().into_iter().find(|cell| cell.name == "pixel").unwrap()
}

fn run(description: &Path, out: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_revealspot")).arg("build").arg(description).arg("--out").arg(out).output().unwrap()
}

#[test]
fn refused_descriptions_name_the_rule_and_write_nothing() {
    let mut seen = 0;
    for entry in std::fs::read_dir(root().join("tests/cases")).unwrap() {
        let path = entry.unwrap().path();
        let name = path.file_name().unwrap().to_string_lossy().to_string();
        if !name.starts_with("refused_") {
            continue;
        }
        let text = std::fs::read_to_string(&path).unwrap();
        let table: toml::Table = toml::from_str(&text).unwrap();
        let says = table["expect"]["says"].as_str().unwrap().to_string();
        let out = std::env::temp_dir().join(format!("revealspot_{}_{}", std::process::id(), name));
        let _ = std::fs::remove_dir_all(&out);
        let output = run(&path, &out);
        let message = String::from_utf8_lossy(&output.stderr);
        assert!(!output.status.success(), "{name} was built");
        assert!(message.contains(&says), "{name} said {message}");
        assert!(!out.exists(), "{name} wrote {}", out.display());
        seen += 1;
    }
    assert!(seen >= 6, "only {seen} refused cases were found");
}

#[test]
fn missing_and_garbled_descriptions_fail() {
    let out = std::env::temp_dir().join(format!("revealspot_{}_missing", std::process::id()));
    assert!(!run(&root().join("tests/cases/no_such_description.toml"), &out).status.success());
    let garbled = std::env::temp_dir().join(format!("revealspot_{}_garbled.toml", std::process::id()));
    std::fs::write(&garbled, "[pixel\nsizing = ").unwrap();
    assert!(!run(&garbled, &out).status.success());
    let unknown = std::env::temp_dir().join(format!("revealspot_{}_unknown.toml", std::process::id()));
    std::fs::write(&unknown, "[pixel]\nsizing = \"x\"\npair = { w = 4.8, l = 12.0 }\nmirror = { w = 7.5, l = 12.0 }\nladder = { w = 1.41, l = 2.25 }\nbogus = 1\n").unwrap();
    let output = run(&unknown, &out);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("bogus"));
    assert!(!out.exists());
}

#[test]
fn pixel_netlist_holds_the_architecture_devices() {
    let netlist = pixel().netlist.unwrap();
    assert_eq!(netlist.ports, ["LO", "HI", "OUT", "PH", "VDD", "VSS"]);
    let found: Vec<(String, Vec<String>, String)> =
        netlist.elements.iter().map(|element| (element.name.clone(), element.nets.clone(), element.model.clone())).collect();
    let wanted = [
        ("xm1", "mirror tap tail VSS", "sky130_fd_pr__nfet_g5v0d10v5"),
        ("xm2", "OUT OUT tail VSS", "sky130_fd_pr__nfet_g5v0d10v5"),
        ("xm3", "mirror mirror VDD VDD", "sky130_fd_pr__pfet_g5v0d10v5"),
        ("xm4", "OUT mirror VDD VDD", "sky130_fd_pr__pfet_g5v0d10v5"),
        ("xq1", "VSS PH tail", "sky130_fd_pr__pnp_05v5_W0p68L0p68"),
        ("xra", "LO tap VSS", "sky130_fd_pr__res_high_po"),
        ("xrb", "tap HI VSS", "sky130_fd_pr__res_high_po"),
    ];
    assert_eq!(found.len(), wanted.len());
    for ((name, nets, model), (wanted_name, wanted_nets, wanted_model)) in found.iter().zip(wanted) {
        assert_eq!(name, wanted_name);
        assert_eq!(nets.join(" "), wanted_nets);
        assert_eq!(model, wanted_model);
    }
    let spice = netlist.spice("test");
    assert!(spice.contains("xm1 mirror tap tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.8 l=12\n"));
    assert!(spice.contains("xra LO tap VSS sky130_fd_pr__res_high_po w=1.41 l=2.25\n"));
    assert!(!spice.contains(" m="));
}

#[test]
fn no_thick_oxide_over_the_pnp() {
    let drawing = pixel().drawing;
    let wells = drawing.flat(Layer::PnpId);
    assert_eq!(wells.len(), 1, "one pnp well");
    let well = wells[0];
    let nwell: Vec<Rect> = drawing.flat(Layer::Nwell).into_iter().filter(|rect| well.contains(rect)).collect();
    assert_eq!(nwell, vec![well], "the pnp identification covers exactly its well");

    // the emitter, the base tap and the collector ring lie in the well or beside it
    let reach = revealspot::tech::PTAP_TO_NWELL.value + revealspot::primitives::guard_ring::GuardRing::width();
    let pnp_area = well.grow(reach);
    let parts: Vec<Rect> = [Layer::Diff, Layer::Tap].iter().flat_map(|layer| drawing.flat(*layer)).filter(|rect| pnp_area.contains(rect)).collect();
    assert!(parts.len() >= 6, "emitter, base and four ring sides, found {}", parts.len());
    for thick in drawing.flat(Layer::Hvi) {
        assert!(!thick.overlaps(&pnp_area), "thick oxide {thick:?} overlaps the pnp at {pnp_area:?}");
        let apart = (thick.y0 - well.y1).max(well.y0 - thick.y1).max(thick.x0 - well.x1).max(well.x0 - thick.x1);
        assert!(apart >= revealspot::tech::HVI_TO_LVNWELL.value, "thick oxide {} nm from the pnp well", apart);
    }
}

#[test]
fn every_shape_is_on_the_grid() {
    let description = revealspot::read_description(&root().join("designs/column.toml")).unwrap();
    for cell in revealspot::build(&description).unwrap() {
        for (layer, rect) in &cell.drawing.shapes {
            assert!(rect.on_grid(), "{} {layer:?} {rect:?}", cell.name);
        }
    }
}

#[test]
fn column_chains_the_ladder() {
    let description = revealspot::read_description(&root().join("designs/column.toml")).unwrap();
    let column = revealspot::build(&description).unwrap().into_iter().find(|cell| cell.name == "column").unwrap();
    let netlist = column.netlist.unwrap();
    assert_eq!(netlist.elements.len(), 32);
    assert_eq!(netlist.elements[0].nets[..2], ["V0".to_string(), "ladder1".to_string()]);
    assert_eq!(netlist.elements[31].nets[..2], ["ladder31".to_string(), "VN".to_string()]);
    assert!(netlist.elements.iter().all(|element| element.model == "pixel" && element.parameters.is_empty()));
    assert_eq!(netlist.ports.len(), 37);
}

fn shape_set(drawing: &revealspot::drawing::Drawing) -> std::collections::HashSet<(Layer, Rect)> {
    drawing.shapes.iter().copied().collect()
}

/// Whether every shape of `cell`, mirrored top to bottom inside its box where `flipped`, lies in `pixel` at one offset.
fn holds(pixel: &revealspot::drawing::Drawing, cell: &revealspot::drawing::Drawing, flipped: bool) -> bool {
    let bounds = cell.bounds().unwrap();
    let turn = |rect: &Rect| if flipped { Rect::new(rect.x0, bounds.y0 + bounds.y1 - rect.y0, rect.x1, bounds.y0 + bounds.y1 - rect.y1) } else { *rect };
    let shapes: Vec<(Layer, Rect)> = cell.shapes.iter().map(|(layer, rect)| (*layer, turn(rect))).collect();
    let drawn = shape_set(pixel);
    let (layer, first) = shapes.iter().find(|(layer, _)| *layer == Layer::Tap).copied().unwrap();
    drawn.iter().filter(|(each, rect)| *each == layer && rect.width() == first.width() && rect.height() == first.height()).any(|(_, rect)| {
        let by = revealspot::geometry::Point::new(rect.x0 - first.x0, rect.y0 - first.y0);
        shapes.iter().all(|(layer, shape)| drawn.contains(&(*layer, shape.moved(by))))
    })
}

// a table of the pixel's description in designs/column.toml, as the library cell's table
fn pixel_table(key: &str, extra: &str) -> String {
    let description: toml::Table = toml::from_str(&std::fs::read_to_string(root().join("designs/column.toml")).unwrap()).unwrap();
    let size = description["pixel"][key].as_table().unwrap();
    format!("{extra}w = {}\nl = {}", size["w"], size["l"])
}

fn column_mirror() -> revealspot::primitives::mirror::MirrorCell {
    revealspot::primitives::mirror::MirrorCell::from_description(&toml::from_str(&pixel_table("mirror", "device = \"pfet\"\n")).unwrap()).unwrap()
}

#[test]
fn the_pixel_is_drawn_from_the_library_cells() {
    use revealspot::Generator;
    let pixel = pixel().drawing;
    let description: toml::Table = toml::from_str(&std::fs::read_to_string(root().join("designs/column.toml")).unwrap()).unwrap();
    let window = format!("window = {}\nwindow_x = {}", description["pixel"]["light_window"], description["pixel"]["light_window_x"]);
    let pair = revealspot::primitives::diff_pair::PairCell::from_description(&toml::from_str(&pixel_table("pair", "device = \"nfet\"\n")).unwrap()).unwrap();
    let mirror = column_mirror();
    let ladder = revealspot::primitives::ladder::LadderCell::from_description(&toml::from_str(&format!("{}\nsegments = 2", pixel_table("ladder", ""))).unwrap()).unwrap();
    let pnp = revealspot::devices::pnp::PnpCell::from_description(&toml::from_str(&window).unwrap()).unwrap();
    assert!(holds(&pixel, &pair.drawing().unwrap(), false), "the pair cell");
    assert!(holds(&pixel, &mirror.drawing().unwrap(), false), "the mirror cell");
    assert!(holds(&pixel, &ladder.drawing().unwrap(), true), "the ladder cell, mirrored top to bottom");
    assert!(holds(&pixel, &pnp.drawing().unwrap(), false), "the pnp cell");

    // a different size is not found, so the test can fail
    let other = revealspot::primitives::diff_pair::PairCell::from_description(&toml::from_str("device = \"nfet\"\nw = 4.4\nl = 12.0").unwrap()).unwrap();
    assert!(!holds(&pixel, &other.drawing().unwrap(), false));
}

#[test]
fn the_tile_is_as_wide_as_the_mirror_and_its_lines_cross_it() {
    use revealspot::Generator;
    let built = pixel();
    let drawing = built.drawing;
    let bounds = drawing.bounds().unwrap();
    let mirror = column_mirror();
    assert_eq!((bounds.x0, bounds.y0), (0, 0));
    assert_eq!(bounds.width(), mirror.drawing().unwrap().bounds().unwrap().width());

    let label = |name: &str| drawing.labels.iter().find(|label| label.text == name).unwrap().clone();
    for (name, layer) in [("OUT", Layer::Met2), ("VDD", Layer::Met1), ("VSS", Layer::Met1)] {
        let pin = label(name).shape;
        assert_eq!(pin.x0, 0, "{name} starts at the left edge");
        assert!(drawing.flat(layer).iter().any(|rect| rect.x0 == 0 && rect.x1 == bounds.x1 && rect.contains(&pin)), "{name} runs the full width");
    }
    let (lo, hi) = (label("LO").shape, label("HI").shape);
    assert_eq!((lo.x0, hi.x1), (0, bounds.x1));
    assert_eq!((lo.y0, lo.y1), (hi.y0, hi.y1), "LO meets the HI of the pixel to its left");
}

#[test]
fn a_band_longer_than_the_pair_and_the_mirror_widens_the_tile() {
    let text = "[pixel]\nsizing = \"test\"\npair = { w = 4.8, l = 12.0 }\nmirror = { w = 7.5, l = 12.0 }\nladder = { w = 1.41, l = 2.25 }\nlight_window = 0.3\nlight_window_x = 5.7\n";
    let width = |text: &str| {
        let built = revealspot::build(&toml::from_str(text).unwrap()).unwrap();
        let pixel = built.into_iter().find(|cell| cell.name == "pixel").unwrap();
        let first_tap = pixel.drawing.flat(Layer::Tap).iter().map(|tap| tap.x0).min().unwrap();
        (pixel.drawing.bounds().unwrap().width(), pixel.drawing.flat(Layer::PnpId)[0], first_tap)
    };
    let (fits, ..) = width(text);
    let (wider, well, first_tap) = width(&text.replace("light_window_x = 5.7", "light_window_x = 6.0"));
    assert!(wider > fits, "a wider window keeps the tile at {wider} nm");

    // the pnp's ring, 130 nm past its well and 290 nm wide, keeps difftap.3 from the next pixel's ladder ring
    let ring_end = well.x1 + revealspot::tech::PTAP_TO_NWELL.value + revealspot::primitives::guard_ring::GuardRing::width();
    let next_ring = wider + first_tap;
    assert_eq!(next_ring - ring_end, revealspot::tech::DIFFTAP_SPACE.value, "the next pixel's ladder ring");
}

#[test]
fn a_flat_window_is_named_for_both_margins() {
    use revealspot::Generator;
    use revealspot::devices::pnp::PnpCell;
    let cell = |text: &str| PnpCell::from_description(&toml::from_str(text).unwrap());
    assert_eq!(cell("window = 1.7").unwrap().name(), "pnp_05v5_w0p68_window1p7");
    assert_eq!(cell("window = 1.7\nwindow_x = 1.7").unwrap().name(), "pnp_05v5_w0p68_window1p7");
    let flat = cell("window = 0.3\nwindow_x = 5.7").unwrap();
    assert_eq!(flat.name(), "pnp_05v5_w0p68_window0p3_x5p7");

    // the emitter and base span 1.24 by 0.68 um, and difftap.8 and difftap.10 add 0.18 um on every side
    let well = flat.drawing().unwrap().flat(Layer::PnpId)[0];
    assert_eq!((well.width(), well.height()), (1600 + 2 * 5700, 1040 + 2 * 300));
    assert!(cell("window = 0.3\nwindow_x = -0.1").unwrap_err().contains("negative"));
    assert!(cell("window = 0.3\nwindow_x = 5.702").unwrap_err().contains("off the 5 nm"));
}

