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

/// A build of the description that fails, names `says` and writes nothing.
fn refused_writing_nothing(description: &std::path::Path, out: &std::path::Path, says: &str) {
    let output = run(description, out);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains(says), "{}", String::from_utf8_lossy(&output.stderr));
    assert!(!out.exists());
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
    std::fs::write(&garbled, "[[pixel]\nsizing = ").unwrap();
    assert!(!run(&garbled, &out).status.success());
    let unknown = std::env::temp_dir().join(format!("revealspot_{}_unknown.toml", std::process::id()));
    std::fs::write(&unknown, "[[pixel]]\nsizing = \"x\"\npair = { w = 4.8, l = 12.0 }\nmirror = { w = 7.5, l = 12.0 }\nladder = { w = 1.41, l = 2.25 }\nbogus = 1\n").unwrap();
    refused_writing_nothing(&unknown, &out, "bogus");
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
    let reach = revealspot::tech::PTAP_TO_NWELL.value + revealspot::ring::GuardRing::width();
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
    let size = description["pixel"][0][key].as_table().unwrap();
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
    let window = format!("window = {}\nwindow_x = {}", description["pixel"][0]["light_window"], description["pixel"][0]["light_window_x"]);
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
    let text = "[[pixel]]\nname = \"pixel\"\nsizing = \"test\"\npair = { w = 4.8, l = 12.0 }\nmirror = { w = 7.5, l = 12.0 }\nladder = { w = 1.41, l = 2.25 }\nlight_window = 0.3\nlight_window_x = 5.7\n";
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
    let ring_end = well.x1 + revealspot::tech::PTAP_TO_NWELL.value + revealspot::ring::GuardRing::width();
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

// the pixels and followers of the size grid, which hold the sizes that once failed
fn blocks() -> Vec<(String, revealspot::drawing::Drawing)> {
    let library = revealspot::build(&revealspot::read_description(&root().join("designs/library.toml")).unwrap()).unwrap();
    let found: Vec<_> = library.into_iter().filter(|cell| cell.name.starts_with("follower_") || cell.name.starts_with("pixel_")).map(|cell| (cell.name, cell.drawing)).collect();
    for kind in ["follower_", "pixel_"] {
        let count = found.iter().filter(|(name, _)| name.starts_with(kind)).count();
        assert!(count >= 2, "only {count} {kind} cells in the library");
    }
    found
}

#[test]
fn every_well_of_the_blocks_lies_within_reach_of_its_taps() {
    for (name, drawing) in blocks() {
        assert_eq!(revealspot::spacing::untapped_wells(&drawing), Vec::new(), "{name}");
        assert!(revealspot::spacing::check_well_taps(&drawing).is_ok(), "{name}");
    }
}

#[test]
fn the_blocks_draw_no_large_metal_1() {
    for (name, drawing) in blocks() {
        assert_eq!(large_metal(&drawing.flat(Layer::Met1)), Ok(None), "{name}");
    }
}

// a case of the well check: wells, and contacted n taps with their implant
fn wells_and_taps(wells: &[Rect], taps: &[Rect]) -> revealspot::drawing::Drawing {
    let mut drawing = revealspot::drawing::Drawing::new("case");
    for well in wells {
        drawing.add(Layer::Nwell, *well);
    }
    for tap in taps {
        drawing.add(Layer::Tap, *tap);
        drawing.add(Layer::Licon, Rect::sized(tap.x0, tap.y0 + 120, 170, 170));
        drawing.add(Layer::Nsdm, tap.grow(125));
    }
    drawing
}

#[test]
fn a_well_just_past_the_reach_of_its_tap_fails() {
    use revealspot::spacing::check_well_taps;
    use revealspot::tech::NWELL_TAP_REACH;
    let reach = NWELL_TAP_REACH.value;
    let tap = Rect::new(330, 330, 500, 4670);
    let well = |length: i64| Rect::new(0, 0, length, 5000);
    assert!(check_well_taps(&wells_and_taps(&[well(500 + reach)], &[tap])).is_ok());
    let error = check_well_taps(&wells_and_taps(&[well(505 + reach)], &[tap])).unwrap_err();
    assert!(error.contains("nwell.4"), "{error}");

    // the same with the tap at the other end, and along y
    let right = Rect::new(99_500, 330, 99_670, 4670);
    assert!(check_well_taps(&wells_and_taps(&[Rect::new(99_500 - reach, 0, 100_000, 5000)], &[right])).is_ok());
    assert!(check_well_taps(&wells_and_taps(&[Rect::new(99_495 - reach, 0, 100_000, 5000)], &[right])).is_err());
    let upright = |length: i64| wells_and_taps(&[Rect::new(0, 0, 5000, length)], &[Rect::new(330, 330, 500, 4670)]);
    assert!(check_well_taps(&upright(4670 + reach)).is_ok());
    assert!(check_well_taps(&upright(4675 + reach)).is_err());
}

#[test]
fn a_tap_counts_only_for_its_own_well() {
    use revealspot::spacing::check_well_taps;
    let tapped = Rect::new(0, 0, 5000, 5000);
    let tap = Rect::new(330, 330, 500, 4670);
    let apart = Rect::new(6270, 0, 11270, 5000);
    for wells in [[tapped, apart], [apart, tapped]] {
        assert!(check_well_taps(&wells_and_taps(&wells, &[tap])).is_err(), "{wells:?}");
    }
    let joined = Rect::new(5000, 0, 10000, 5000);
    for wells in [[tapped, joined], [joined, tapped]] {
        assert!(check_well_taps(&wells_and_taps(&wells, &[tap])).is_ok(), "{wells:?}");
    }
    // wells that meet only at a corner are two wells
    let corner = Rect::new(5000, 5000, 10000, 10000);
    assert!(check_well_taps(&wells_and_taps(&[tapped, corner], &[tap])).is_err());
}

#[test]
fn uncontacted_p_and_missing_taps_fail_the_well_check() {
    use revealspot::spacing::check_well_taps;
    let well = Rect::new(0, 0, 5000, 5000);
    let tap = Rect::new(330, 330, 500, 4670);
    let mut bare = wells_and_taps(&[well], &[]);
    bare.add(Layer::Tap, tap);
    bare.add(Layer::Nsdm, tap.grow(125));
    assert!(check_well_taps(&bare).is_err(), "a tap without licon");
    let mut p_tap = wells_and_taps(&[well], &[]);
    p_tap.add(Layer::Tap, tap);
    p_tap.add(Layer::Licon, Rect::sized(330, 450, 170, 170));
    p_tap.add(Layer::Psdm, tap.grow(125));
    assert!(check_well_taps(&p_tap).is_err(), "a p tap");
    assert!(check_well_taps(&wells_and_taps(&[well], &[])).is_err(), "no tap");
    let error = check_well_taps(&wells_and_taps(&[], &[tap])).unwrap_err();
    assert!(error.contains("no nwell"), "{error}");
}

/// A square of metal 1 wider than met1.3a's large metal, where the shapes cover one. Magic takes the
/// large metal as what is left after shrinking and growing back by half of 3 um, so a plate of exactly
/// 3 um is not large.
fn large_metal(shapes: &[Rect]) -> Result<Option<Rect>, String> {
    if shapes.is_empty() {
        return Err("no metal 1 to check".into());
    }
    let side = revealspot::tech::MET1_LARGE.value + revealspot::geometry::GRID;
    let mut xs: Vec<i64> = shapes.iter().flat_map(|rect| [rect.x0, rect.x1]).collect();
    let mut ys: Vec<i64> = shapes.iter().flat_map(|rect| [rect.y0, rect.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);

    // open cells, counted from the lower left corner
    let mut covered = vec![vec![false; rows]; columns];
    for rect in shapes {
        let (from_x, to_x) = (xs.binary_search(&rect.x0).unwrap(), xs.binary_search(&rect.x1).unwrap());
        let (from_y, to_y) = (ys.binary_search(&rect.y0).unwrap(), ys.binary_search(&rect.y1).unwrap());
        for column in covered.iter_mut().take(to_x).skip(from_x) {
            for cell in column.iter_mut().take(to_y).skip(from_y) {
                *cell = true;
            }
        }
    }
    let mut open = vec![vec![0usize; rows + 1]; columns + 1];
    for column in 0..columns {
        for row in 0..rows {
            open[column + 1][row + 1] = open[column][row + 1] + open[column + 1][row] - open[column][row] + usize::from(!covered[column][row]);
        }
    }

    // a square that fits can slide left and down until its corner meets a shape's corner
    for (column, x) in xs.iter().enumerate() {
        let right = xs.partition_point(|edge| *edge < x + side);
        if right > columns {
            break;
        }
        for (row, y) in ys.iter().enumerate() {
            let top = ys.partition_point(|edge| *edge < y + side);
            if top > rows {
                break;
            }
            if open[right][top] + open[column][row] - open[column][top] - open[right][row] == 0 {
                return Ok(Some(Rect::sized(*x, *y, side, side)));
            }
        }
    }
    Ok(None)
}

#[test]
fn large_metal_is_a_square_just_past_3_um() {
    assert_eq!(large_metal(&[Rect::new(0, 0, 3000, 10000)]), Ok(None));
    assert!(large_metal(&[Rect::new(0, 0, 3005, 10000)]).unwrap().is_some());
    assert!(large_metal(&[Rect::new(0, 0, 10000, 3005)]).unwrap().is_some());

    // overlapping and abutting shapes make one plate, a slit between them does not
    for (first, second) in [(Rect::new(0, 0, 2000, 3005), Rect::new(1000, 0, 3005, 3005)), (Rect::new(1000, 0, 3005, 3005), Rect::new(0, 0, 2000, 3005))] {
        assert!(large_metal(&[first, second]).unwrap().is_some());
    }
    assert!(large_metal(&[Rect::new(0, 0, 1500, 3005), Rect::new(1500, 0, 3005, 3005)]).unwrap().is_some());
    assert_eq!(large_metal(&[Rect::new(0, 0, 1500, 3005), Rect::new(1505, 0, 3010, 3005)]), Ok(None));
    assert!(large_metal(&[]).is_err());
}

#[test]
fn a_refused_degeneration_writes_nothing() {
    let description = std::env::temp_dir().join(format!("revealspot_{}_short_degeneration.toml", std::process::id()));
    let out = std::env::temp_dir().join(format!("revealspot_{}_short_degeneration", std::process::id()));
    let _ = std::fs::remove_dir_all(&out);
    let follower = "[[follower]]\npair = { w = 48.8, l = 1.0 }\nmirror = { w = 28.0, l = 3.0 }\nladder = { w = 1.41, l = 2.25 }\n";
    std::fs::write(&description, format!("{follower}degeneration = {{ w = 0.35, l = 0.505 }}\n")).unwrap();
    refused_writing_nothing(&description, &out, "rpm.1b+licon.8a");
    std::fs::write(&description, format!("{follower}degeneration = {{ w = 0.35, l = 0.51 }}\n")).unwrap();
    refused_writing_nothing(&description, &out, "met2.2");
}

#[test]
fn a_drain_run_beside_the_plus_gate_head_is_refused() {
    let follower = |pair: &str| {
        let text = format!("[[follower]]\npair = {pair}\nmirror = {{ w = 7.0, l = 12.0 }}\nladder = {{ w = 1.41, l = 2.25 }}\n");
        revealspot::build(&toml::from_str(&text).unwrap())
    };
    for degeneration in ["", "degeneration = { w = 1.41, l = 3.0 }"] {
        let small = follower(&format!("{{ w = 0.42, l = 0.5 }}\n{degeneration}"));
        assert!(small.unwrap_err().contains("met1.2"), "{degeneration}");
        assert!(follower(&format!("{{ w = 2.0, l = 1.0 }}\n{degeneration}")).is_ok(), "{degeneration}");
    }
}
