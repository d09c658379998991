use revealspot::geometry::Rect;
use revealspot::primitives::diff_pair::{PairCell, PairDescription};
use revealspot::primitives::mirror::{MirrorCell, MirrorDescription};
use revealspot::tech::*;
use revealspot::{Built, Generator};

fn pair_table(device: &str, w: f64, l: f64, fingers: usize) -> PairDescription {
    PairDescription { name: None, device: device.into(), w, l, fingers, split: false }
}

fn mirror_table(device: &str, w: f64, l: f64, ratio: usize) -> MirrorDescription {
    MirrorDescription { name: None, device: device.into(), w, l, ratio }
}

fn pair(device: &str, w: f64, l: f64, fingers: usize) -> Built {
    PairCell::from_description(&pair_table(device, w, l, fingers)).and_then(|cell| cell.built()).unwrap()
}

fn mirror(device: &str, w: f64, l: f64, ratio: usize) -> Built {
    MirrorCell::from_description(&mirror_table(device, w, l, ratio)).and_then(|cell| cell.built()).unwrap()
}

fn pair_refusal(description: &PairDescription) -> String {
    match PairCell::from_description(description).and_then(|cell| cell.built()) {
        Ok(cell) => panic!("{} was accepted", cell.name),
        Err(message) => message,
    }
}

fn mirror_refusal(description: &MirrorDescription) -> String {
    match MirrorCell::from_description(description).and_then(|cell| cell.built()) {
        Ok(cell) => panic!("{} was accepted", cell.name),
        Err(message) => message,
    }
}

/// Pairs and mirrors at the checked points: least, short gates, goal sizes, several fingers or outputs.
fn cells() -> Vec<Built> {
    let mut cells = Vec::new();
    for device in ["nfet", "pfet"] {
        for (w, l, count) in [(0.42, 0.5, 1), (0.42, 0.6, 1), (1.0, 0.7, 2), (4.8, 12.0, 1), (7.5, 12.0, 1), (5.0, 20.0, 2), (0.42, 0.5, 3), (1.0, 0.65, 4)] {
            cells.push(pair(device, w, l, count));
            cells.push(mirror(device, w, l, count));
        }
    }
    cells
}

fn area(cell: &Built) -> f64 {
    cell.drawing.bounds().unwrap().area() as f64 / 1e6
}

/// Groups of touching or overlapping rectangles.
fn islands(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let touch = |a: &Rect, b: &Rect| a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
    let mut found: Vec<Vec<Rect>> = Vec::new();
    for rect in rects {
        let (joined, apart): (Vec<Vec<Rect>>, Vec<Vec<Rect>>) = found.into_iter().partition(|island| island.iter().any(|other| touch(rect, other)));
        let mut island: Vec<Rect> = joined.into_iter().flatten().collect();
        island.push(*rect);
        found = apart;
        found.push(island);
    }
    found
}

/// A pair of 5/20 fingers: its ports, and each finger on its side's drain, gate and source.
fn assert_pair_devices(spice: &str, name: &str, fingers: usize, model: &str, split: bool) {
    let sources = if split { "S1 S2" } else { "S" };
    assert!(spice.contains(&format!(".subckt {name} D1 D2 G1 G2 {sources} B\n")), "{spice}");
    let devices: Vec<&str> = spice.lines().filter(|line| line.starts_with("xm")).collect();
    assert_eq!(devices.len(), 2 * fingers, "{spice}");
    for (index, line) in devices.iter().enumerate() {
        let side = if index < fingers { 1 } else { 2 };
        let source = if split { format!("S{side}") } else { "S".to_string() };
        assert_eq!(*line, format!("xm{} D{side} G{side} {source} B {model} w=5 l=20", index + 1));
    }
}

#[test]
fn names_come_from_the_parameters_or_the_table() {
    assert_eq!(pair("nfet", 4.8, 12.0, 1).name, "pair_nfet_w4p8_l12_f1");
    assert_eq!(pair("pfet", 0.42, 0.5, 2).name, "pair_pfet_w0p42_l0p5_f2");
    assert_eq!(mirror("pfet", 7.5, 12.0, 1).name, "mirror_pfet_w7p5_l12_r1");
    assert_eq!(mirror("nfet", 5.0, 20.0, 3).name, "mirror_nfet_w5_l20_r3");
    let named = PairDescription { name: Some("input_pair".into()), ..pair_table("nfet", 4.8, 12.0, 1) };
    assert_eq!(PairCell::from_description(&named).unwrap().built().unwrap().name, "input_pair");
    let named = MirrorDescription { name: Some("load".into()), ..mirror_table("pfet", 7.5, 12.0, 1) };
    assert_eq!(MirrorCell::from_description(&named).unwrap().built().unwrap().name, "load");
    let spaced = MirrorDescription { name: Some("load mirror".into()), ..mirror_table("pfet", 7.5, 12.0, 1) };
    assert!(MirrorCell::from_description(&spaced).unwrap().built().err().unwrap().contains("cell name"));
}

#[test]
fn points_past_each_limit_are_refused_by_rule() {
    for device in ["nfet", "pfet"] {
        let model = if device == "nfet" { NFET } else { PFET };
        let bins = format!("outside the {model} model bins");
        for (w, l, says) in [
            (1.0, 0.495, "poly.13"),
            (1.0, 100.005, bins.as_str()),
            (0.415, 1.0, "difftap.2"),
            (100.005, 1.0, bins.as_str()),
            (1.0, 1.002, "off the 5 nm manufacturing grid"),
            (f64::NAN, 1.0, "no length"),
        ] {
            assert!(pair_refusal(&pair_table(device, w, l, 1)).contains(says), "pair W {w} L {l}");
            assert!(mirror_refusal(&mirror_table(device, w, l, 1)).contains(says), "mirror W {w} L {l}");
        }
        assert!(pair_refusal(&pair_table(device, 1.0, 1.0, 0)).contains("fingers is 0"));
        assert!(mirror_refusal(&mirror_table(device, 1.0, 1.0, 0)).contains("ratio is 0"));
        assert!(pair_refusal(&pair_table(device, 1.0, 100.0, 10_000_000)).contains("GDS"));
        assert!(mirror_refusal(&mirror_table(device, 1.0, 100.0, usize::MAX)).contains("GDS"));
    }
    assert!(pair_refusal(&pair_table("nfet", 30.0, 20.0, 2)).contains("LU.2"));
    assert!(pair_refusal(&pair_table("pfet", 30.0, 20.0, 2)).contains("LU.3"));
    assert!(mirror_refusal(&mirror_table("nfet", 30.0, 20.0, 2)).contains("LU.2"));
    assert!(mirror_refusal(&mirror_table("pfet", 30.0, 20.0, 2)).contains("LU.3"));
    for device in ["nmos", "NFET", "pnp", ""] {
        let message = pair_refusal(&pair_table(device, 1.0, 1.0, 1));
        assert!(message.contains("nfet") && message.contains("pfet"), "{message}");
        let message = mirror_refusal(&mirror_table(device, 1.0, 1.0, 1));
        assert!(message.contains("nfet") && message.contains("pfet"), "{message}");
    }
}

#[test]
fn the_limits_themselves_are_accepted() {
    for device in ["nfet", "pfet"] {
        for (w, l, count) in [(0.42, 0.5, 1), (100.0, 0.5, 1), (0.42, 100.0, 1), (25.0, 100.0, 2), (28.0, 20.0, 2)] {
            let cell = PairCell::from_description(&pair_table(device, w, l, count)).and_then(|cell| cell.built());
            assert!(cell.is_ok(), "pair {device} W {w} L {l} f {count}: {:?}", cell.err());
            let cell = MirrorCell::from_description(&mirror_table(device, w, l, count)).and_then(|cell| cell.built());
            assert!(cell.is_ok(), "mirror {device} W {w} L {l} r {count}: {:?}", cell.err());
        }
    }
}


#[test]
fn the_pair_netlist_repeats_one_instance_a_finger() {
    for (device, model) in [("nfet", NFET), ("pfet", PFET)] {
        for fingers in [1, 2, 3] {
            let cell = pair(device, 5.0, 20.0, fingers);
            let spice = cell.netlist.unwrap().spice("test");
            assert_pair_devices(&spice, &cell.name, fingers, model, false);
            assert!(!spice.contains("m="), "{spice}");
        }
    }
}

#[test]
fn the_mirror_netlist_holds_one_diode_and_ratio_outputs() {
    for (device, model) in [("nfet", NFET), ("pfet", PFET)] {
        for ratio in [1, 2, 4] {
            let cell = mirror(device, 7.5, 12.0, ratio);
            let spice = cell.netlist.unwrap().spice("test");
            assert!(spice.contains(&format!(".subckt {} IN OUT S B\n", cell.name)), "{spice}");
            let devices: Vec<&str> = spice.lines().filter(|line| line.starts_with("xm")).collect();
            assert_eq!(devices.len(), ratio + 1, "{spice}");
            assert_eq!(devices[0], format!("xm1 IN IN S B {model} w=7.5 l=12"));
            for (index, line) in devices.iter().enumerate().skip(1) {
                assert_eq!(*line, format!("xm{} OUT IN S B {model} w=7.5 l=12", index + 1));
            }
            assert!(!spice.contains("m="), "{spice}");
        }
    }
}

#[test]
fn every_port_is_labelled_once_on_metal() {
    for cell in cells() {
        for port in &cell.ports {
            let labels: Vec<_> = cell.drawing.labels.iter().filter(|label| label.text == port.name).collect();
            assert_eq!(labels.len(), 1, "{} {}", cell.name, port.name);
            assert!(matches!(labels[0].layer, Layer::Met1 | Layer::Met2), "{} {}", cell.name, port.name);
            let metal = cell.drawing.flat(labels[0].layer);
            assert!(metal.iter().any(|rect| rect.contains(&labels[0].shape)), "{} {} is on no metal", cell.name, port.name);
        }
    }
}

#[test]
fn the_mirror_input_reaches_the_gate_contacts_on_metal() {
    for cell in cells().into_iter().filter(|cell| cell.name.starts_with("mirror")) {
        let input = cell.drawing.labels.iter().find(|label| label.text == "IN").unwrap().shape;
        let diffusion = cell.drawing.flat(Layer::Diff)[0];
        let island = islands(&cell.drawing.flat(Layer::Met1)).into_iter().find(|island| island.contains(&input)).unwrap();
        let over = |cut: &Rect| cut.y0 > diffusion.y1 && diffusion.x0 <= cut.x0 && cut.x1 <= diffusion.x1;
        let heads: Vec<Rect> = cell.drawing.flat(Layer::Mcon).into_iter().filter(over).collect();
        assert!(!heads.is_empty(), "{}", cell.name);
        assert!(heads.iter().all(|cut| island.iter().any(|rect| rect.contains(cut))), "{}: a gate contact is off the input's metal", cell.name);
    }
}

#[test]
fn thick_oxide_well_and_ring_enclose_the_devices() {
    for cell in cells() {
        let thick = cell.drawing.flat(Layer::Hvi);
        assert_eq!(thick, [cell.drawing.bounds().unwrap()], "{}", cell.name);
        let taps = cell.drawing.flat(Layer::Tap);
        assert_eq!(taps.len(), 4, "{}", cell.name);
        let ring = taps.iter().skip(1).fold(taps[0], |total, rect| total.union(rect));
        let diffusion = cell.drawing.flat(Layer::Diff);
        assert_eq!(diffusion.len(), 1, "{}: the devices share one diffusion", cell.name);
        assert!(ring.contains(&diffusion[0]), "{}", cell.name);
        let wells = cell.drawing.flat(Layer::Nwell);
        if cell.name.contains("pfet") {
            assert_eq!(wells.len(), 1, "{}", cell.name);
            assert!(wells[0].contains(&ring.grow(NWELL_ENCLOSES_MV_NTAP.value)), "{}", cell.name);
        } else {
            assert!(wells.is_empty(), "{}", cell.name);
        }
    }
}

#[test]
fn areas_meet_the_goals() {
    let goals = [(pair("nfet", 4.8, 12.0, 1), 211.20), (mirror("pfet", 7.5, 12.0, 1), 305.30)];
    for (cell, goal) in goals {
        assert!(area(&cell) <= goal, "{}: {} um2 past {goal}", cell.name, area(&cell));
    }
}

#[test]
fn descriptions_build_through_the_library() {
    let text = "pair = [{ device = \"nfet\", w = 4.8, l = 12.0 }, { device = \"pfet\", w = 1.0, l = 0.5, fingers = 2 }]\nmirror = [{ device = \"pfet\", w = 7.5, l = 12.0, ratio = 3, name = \"load\" }]\n";
    let description: revealspot::Description = toml::from_str(text).unwrap();
    let built = revealspot::build(&description).unwrap();
    let names: Vec<&str> = built.iter().map(|cell| cell.name.as_str()).collect();
    assert_eq!(names, ["pair_nfet_w4p8_l12_f1", "pair_pfet_w1_l0p5_f2", "load"]);
    let refused: revealspot::Description = toml::from_str("mirror = [{ device = \"pnp\", w = 1.0, l = 0.5 }]\n").unwrap();
    assert!(revealspot::build(&refused).unwrap_err().contains("neither nfet nor pfet"));
}

fn split_pair(device: &str, w: f64, l: f64, fingers: usize) -> Built {
    PairCell::from_description(&PairDescription { split: true, ..pair_table(device, w, l, fingers) }).and_then(|cell| cell.built()).unwrap()
}

#[test]
fn a_split_pair_has_a_source_port_for_each_device() {
    for (device, model) in [("nfet", NFET), ("pfet", PFET)] {
        for fingers in [1, 2, 3] {
            let cell = split_pair(device, 5.0, 20.0, fingers);
            assert_eq!(cell.name, format!("pair_{device}_w5_l20_f{fingers}_split"));
            let spice = cell.netlist.unwrap().spice("test");
            assert_pair_devices(&spice, &cell.name, fingers, model, true);
        }
    }
}

#[test]
fn a_split_pair_draws_two_diffusions_in_one_ring_with_the_sources_apart() {
    for device in ["nfet", "pfet"] {
        for (w, l, fingers) in [(0.42, 0.5, 1), (48.8, 1.0, 1), (4.8, 12.0, 2), (1.0, 0.5, 3)] {
            let cell = split_pair(device, w, l, fingers);
            let diffusion = cell.drawing.flat(Layer::Diff);
            assert_eq!(diffusion.len(), 2, "{}", cell.name);
            assert_eq!(diffusion[1].x0 - diffusion[0].x1, 300, "{}: the diffusions are not difftap.15a apart", cell.name);
            assert_eq!(cell.drawing.flat(Layer::Tap).len(), 4, "{}: one ring", cell.name);
            for port in &cell.ports {
                let labels: Vec<_> = cell.drawing.labels.iter().filter(|label| label.text == port.name).collect();
                assert_eq!(labels.len(), 1, "{} {}", cell.name, port.name);
                assert!(cell.drawing.flat(labels[0].layer).iter().any(|rect| rect.contains(&labels[0].shape)), "{} {} is on no metal", cell.name, port.name);
            }
            let source = |name: &str| cell.drawing.labels.iter().find(|label| label.text == name).unwrap().shape;
            let island = islands(&cell.drawing.flat(Layer::Met1)).into_iter().find(|island| island.contains(&source("S1"))).unwrap();
            assert!(!island.contains(&source("S2")), "{}: S1 and S2 share metal 1", cell.name);
        }
    }
}

#[test]
fn a_split_pair_keeps_the_limits_of_the_pair() {
    let split = |w: f64, l: f64| PairDescription { split: true, ..pair_table("nfet", w, l, 1) };
    assert!(pair_refusal(&split(0.415, 1.0)).contains("difftap.2"));
    assert!(pair_refusal(&split(1.0, 0.495)).contains("poly.13"));
    assert!(PairCell::from_description(&split(0.42, 0.5)).and_then(|cell| cell.built()).is_ok());
    let text = "device = \"nfet\"\nw = 1.0\nl = 1.0\nsplit = \"yes\"\n";
    assert!(toml::from_str::<PairDescription>(text).is_err());
}
