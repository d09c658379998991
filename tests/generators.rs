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
