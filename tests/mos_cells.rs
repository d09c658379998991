use revealspot::devices::mos::{MosCell, MosDescription, Polarity};
use revealspot::geometry::{Nm, Rect};
use revealspot::tech::*;
use revealspot::{Built, Generator};

fn table(w: f64, l: f64, fingers: usize) -> MosDescription {
    MosDescription { name: None, w, l, fingers }
}

fn build(polarity: Polarity, w: f64, l: f64, fingers: usize) -> Result<Built, String> {
    MosCell::from_description(polarity, &table(w, l, fingers))?.built()
}

fn refusal(polarity: Polarity, description: &MosDescription) -> String {
    match MosCell::from_description(polarity, description).and_then(|cell| cell.built()) {
        Ok(cell) => panic!("{} was accepted", cell.name),
        Err(message) => message,
    }
}

fn both() -> [Polarity; 2] {
    [Polarity::N, Polarity::P]
}

/// The points that the library is checked at, for both devices.
fn points() -> Vec<(f64, f64, usize)> {
    vec![(0.42, 0.5, 1), (1.0, 0.5, 1), (1.0, 1.0, 1), (4.8, 12.0, 1), (7.5, 12.0, 1), (5.0, 20.0, 4), (0.42, 0.5, 2), (0.42, 0.5, 3), (2.0, 0.7, 5), (1.0, 0.6, 1), (1.0, 0.8, 1)]
}

fn layer(cell: &Built, layer: Layer) -> Vec<Rect> {
    cell.drawing.flat(layer)
}

/// Groups of touching or overlapping rectangles.
fn islands(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let touch = |a: &Rect, b: &Rect| a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
    let mut group: Vec<usize> = (0..rects.len()).collect();
    fn root(group: &mut Vec<usize>, mut index: usize) -> usize {
        while group[index] != index {
            group[index] = group[group[index]];
            index = group[index];
        }
        index
    }
    for first in 0..rects.len() {
        for second in first + 1..rects.len() {
            if touch(&rects[first], &rects[second]) {
                let (a, b) = (root(&mut group, first), root(&mut group, second));
                group[a] = b;
            }
        }
    }
    let mut found: std::collections::BTreeMap<usize, Vec<Rect>> = Default::default();
    for index in 0..rects.len() {
        let key = root(&mut group, index);
        found.entry(key).or_default().push(rects[index]);
    }
    found.into_values().collect()
}

#[test]
fn short_gates_build_or_are_refused_by_rule() {
    for polarity in both() {
        for w in [0.42, 1.0] {
            for fingers in [1, 2] {
                for length in (500..=800).step_by(5) {
                    let l = length as f64 / 1000.0;
                    match build(polarity, w, l, fingers) {
                        Ok(cell) => assert!(!layer(&cell, Layer::Licon).is_empty(), "{}", cell.name),
                        Err(message) => assert!(message.contains("licon.1") && message.contains("poly.13"), "W {w} L {l}: {message}"),
                    }
                }
            }
        }
    }
}

#[test]
fn a_one_micron_head_meets_the_least_metal_area() {
    for polarity in both() {
        let cell = build(polarity, 1.0, 1.0, 1).unwrap();
        let gate = cell.drawing.labels.iter().find(|label| label.text == "G").unwrap();
        assert!(gate.shape.area() >= MET1_AREA.value as i128, "{}: G metal {:?}", cell.name, gate.shape);
    }
}

#[test]
fn every_metal_and_li_island_meets_its_least_area() {
    for polarity in both() {
        for (w, l, fingers) in points() {
            let cell = build(polarity, w, l, fingers).unwrap();
            for (shapes, least) in [(Layer::Met1, MET1_AREA), (Layer::Li, LI_AREA), (Layer::Met2, MET2_AREA)] {
                for island in islands(&layer(&cell, shapes)) {
                    let largest = island.iter().map(|rect| rect.area()).max().unwrap();
                    assert!(largest >= least.value as i128, "{}: a {shapes:?} island {island:?} is below {}", cell.name, least.name);
                }
            }
        }
    }
}

#[test]
fn names_come_from_the_parameters_or_the_table() {
    assert_eq!(MosCell::from_description(Polarity::N, &table(4.8, 12.0, 1)).unwrap().name(), "nfet_g5v0d10v5_w4p8_l12_f1");
    assert_eq!(MosCell::from_description(Polarity::P, &table(5.0, 20.0, 4)).unwrap().name(), "pfet_g5v0d10v5_w5_l20_f4");
    assert_eq!(MosCell::from_description(Polarity::N, &table(0.42, 0.5, 2)).unwrap().name(), "nfet_g5v0d10v5_w0p42_l0p5_f2");
    let named = MosDescription { name: Some("pair_half".into()), ..table(4.8, 12.0, 1) };
    assert_eq!(MosCell::from_description(Polarity::N, &named).unwrap().built().unwrap().name, "pair_half");
    let spaced = MosDescription { name: Some("pair half".into()), ..table(4.8, 12.0, 1) };
    let built = MosCell::from_description(Polarity::N, &spaced).unwrap().built();
    assert!(built.err().unwrap().contains("cell name"));
}

#[test]
fn points_past_each_limit_are_refused_by_rule() {
    for polarity in both() {
        let model = polarity.model();
        assert!(refusal(polarity, &table(1.0, 0.495, 1)).contains("poly.13"));
        assert!(refusal(polarity, &table(1.0, 100.005, 1)).contains(&format!("outside the {model} model bins")));
        assert!(refusal(polarity, &table(0.415, 1.0, 1)).contains("difftap.2"));
        assert!(refusal(polarity, &table(100.005, 1.0, 1)).contains(&format!("outside the {model} model bins")));
        assert!(refusal(polarity, &table(1.0, 1.0, 0)).contains("fingers"));
        assert!(refusal(polarity, &table(1.0, 1.002, 1)).contains("off the 5 nm manufacturing grid"));
        assert!(refusal(polarity, &table(f64::NAN, 1.0, 1)).contains("no length"));
    }
    assert!(refusal(Polarity::N, &table(30.0, 20.0, 2)).contains("LU.2"));
    assert!(refusal(Polarity::P, &table(30.0, 20.0, 2)).contains("LU.3"));
    assert!(refusal(Polarity::N, &table(1.0, 100.0, 100_000)).contains("GDS"));
}

#[test]
fn the_limits_themselves_are_accepted() {
    for polarity in both() {
        for (w, l, fingers) in [(0.42, 0.5, 1), (100.0, 0.5, 1), (0.42, 100.0, 1), (25.0, 100.0, 4), (100.0, 100.0, 1)] {
            let cell = build(polarity, w, l, fingers);
            assert!(cell.is_ok(), "W {w} L {l} f {fingers}: {:?}", cell.err());
        }
    }
}


#[test]
fn the_netlist_repeats_one_instance_a_finger() {
    for polarity in both() {
        for fingers in [1, 2, 4] {
            let cell = build(polarity, 5.0, 20.0, fingers).unwrap();
            let spice = cell.netlist.unwrap().spice("test");
            let devices: Vec<&str> = spice.lines().filter(|line| line.starts_with("xm")).collect();
            assert_eq!(devices.len(), fingers, "{spice}");
            for (index, line) in devices.iter().enumerate() {
                assert_eq!(*line, format!("xm{} D G S B {} w=5 l=20", index + 1, polarity.model()));
            }
            assert!(!spice.contains("m="), "{spice}");
            assert!(spice.contains(&format!(".subckt {} D G S B\n", cell.name)));
        }
    }
}

#[test]
fn every_port_is_labelled_once_on_metal() {
    for polarity in both() {
        for (w, l, fingers) in points() {
            let cell = build(polarity, w, l, fingers).unwrap();
            for port in ["D", "G", "S", "B"] {
                let labels: Vec<_> = cell.drawing.labels.iter().filter(|label| label.text == port).collect();
                assert_eq!(labels.len(), 1, "{} {port}", cell.name);
                assert!(matches!(labels[0].layer, Layer::Met1 | Layer::Met2), "{} {port}", cell.name);
                let metal = layer(&cell, labels[0].layer);
                assert!(metal.iter().any(|rect| rect.contains(&labels[0].shape)), "{} {port} is on no metal", cell.name);
            }
        }
    }
}

#[test]
fn thick_oxide_well_and_ring_enclose_the_device() {
    for polarity in both() {
        for (w, l, fingers) in points() {
            let cell = build(polarity, w, l, fingers).unwrap();
            let thick = layer(&cell, Layer::Hvi);
            assert_eq!(thick.len(), 1, "{}", cell.name);
            let bounds = cell.drawing.bounds().unwrap();
            assert_eq!(thick[0], bounds, "{}: the thick oxide covers the whole cell", cell.name);
            let taps = layer(&cell, Layer::Tap);
            let ring = taps.iter().skip(1).fold(taps[0], |total, rect| total.union(rect));
            for rect in layer(&cell, Layer::Diff).iter().chain(&taps) {
                assert!(thick[0].contains(&rect.grow(HVI_ENCLOSES_DIFF.value)), "{}: {rect:?} near the hvi edge", cell.name);
            }
            for diffusion in layer(&cell, Layer::Diff) {
                assert!(ring.contains(&diffusion), "{}: diffusion outside the ring", cell.name);
            }
            let wells = layer(&cell, Layer::Nwell);
            match polarity {
                Polarity::N => assert!(wells.is_empty(), "{}", cell.name),
                Polarity::P => {
                    assert_eq!(wells.len(), 1, "{}", cell.name);
                    assert!(wells[0].contains(&ring.grow(NWELL_ENCLOSES_MV_NTAP.value)), "{}", cell.name);
                }
            }
        }
    }
}

#[test]
fn the_tap_ring_is_narrow_and_contacted_along_its_length() {
    for polarity in both() {
        let cell = build(polarity, 4.8, 12.0, 1).unwrap();
        let taps = layer(&cell, Layer::Tap);
        assert_eq!(taps.len(), 4, "{}", cell.name);
        for side in &taps {
            assert_eq!(side.width().min(side.height()), LICON.value as Nm, "{}", cell.name);
            let cuts = layer(&cell, Layer::Licon).into_iter().filter(|cut| side.contains(cut)).count() as Nm;
            let along = side.width().max(side.height());
            assert!(cuts >= (along - 2 * LICON_SPACE.value) / (LICON.value + LICON_SPACE.value), "{}: {cuts} cuts along {along} nm", cell.name);
        }
    }
}

#[test]
fn areas_meet_the_goals() {
    let goals = [
        (Polarity::N, 4.8, 12.0, 1, 105.60),
        (Polarity::P, 7.5, 12.0, 1, 152.65),
        (Polarity::N, 1.0, 0.5, 1, 10.02),
        (Polarity::P, 1.0, 0.5, 1, 12.23),
        (Polarity::N, 5.0, 20.0, 4, 631.18),
        (Polarity::P, 5.0, 20.0, 4, 665.10),
    ];
    for (polarity, w, l, fingers, goal) in goals {
        let cell = build(polarity, w, l, fingers).unwrap();
        let area = cell.drawing.bounds().unwrap().area() as f64 / 1e6;
        assert!(area <= goal, "{}: {area} um2 past {goal}", cell.name);
    }
}

#[test]
fn descriptions_build_through_the_library() {
    let text = "nfet = [{ w = 1.0, l = 0.5 }, { w = 5.0, l = 20.0, fingers = 4 }]\npfet = [{ w = 1.0, l = 0.5, name = \"pfet_small\" }]\n";
    let description: revealspot::Description = toml::from_str(text).unwrap();
    let built = revealspot::build(&description).unwrap();
    let names: Vec<&str> = built.iter().map(|cell| cell.name.as_str()).collect();
    assert_eq!(names, ["nfet_g5v0d10v5_w1_l0p5_f1", "nfet_g5v0d10v5_w5_l20_f4", "pfet_small"]);
    let refused: revealspot::Description = toml::from_str("nfet = [{ w = 1.0, l = 0.5, fingers = 0 }]\n").unwrap();
    assert!(revealspot::build(&refused).is_err());
}
