use revealspot::drawing::Drawing;
use revealspot::geometry::{Nm, Point, Rect, GRID};
use revealspot::primitives::guard_ring::{RingCell, RingDescription};
use revealspot::ring::{GuardRing, RingKind};
use revealspot::primitives::tiled::{ArrayCell, Axis, Meeting};
use revealspot::r#abstract::Use;
use revealspot::spacing::*;
use revealspot::tech::*;
use revealspot::{Built, Generator};

const DEVICES: &str = r#"
[[nfet]]
w = 4.8
l = 12.0
[[nfet]]
w = 1.0
l = 0.5
[[pfet]]
w = 7.5
l = 12.0
[[pfet]]
w = 1.0
l = 0.5
[[pnp]]
window = 1.7
[[pnp]]
window = 0.0
[[resistor]]
w = 1.41
l = 2.25
[[resistor]]
w = 0.35
l = 2.0
"#;

fn built(text: &str) -> Result<Vec<Built>, String> {
    let description: revealspot::Description = toml::from_str(text).map_err(|error| error.to_string())?;
    revealspot::build(&description)
}

fn devices() -> Vec<Built> {
    built(DEVICES).unwrap()
}

fn device(name: &str) -> Built {
    devices().into_iter().find(|cell| cell.name == name).unwrap_or_else(|| panic!("no {name}"))
}

fn ring(kind: &str, inner: &Built) -> Result<RingCell, String> {
    RingCell::from_description(&RingDescription { name: None, kind: kind.into(), cell: inner.name.clone() }, inner)
}

fn array(columns: usize, rows: usize, inner: &Built) -> Result<ArrayCell, String> {
    ArrayCell::new(None, inner, None, columns, rows)
}

/// Every ring and every 2 by 2 array of the devices, and the grid's pnp arrays.
fn cells() -> Vec<Box<dyn Generator>> {
    let mut cells: Vec<Box<dyn Generator>> = Vec::new();
    for inner in devices() {
        for kind in ["p", "n"] {
            cells.push(Box::new(ring(kind, &inner).unwrap()));
        }
        cells.push(Box::new(array(2, 2, &inner).unwrap()));
    }
    let pnp = device("pnp_05v5_w0p68_window1p7");
    cells.push(Box::new(array(1, 4, &pnp).unwrap()));
    cells.push(Box::new(array(4, 4, &pnp).unwrap()));
    cells
}

fn distance(a: &Rect, b: &Rect) -> f64 {
    let (dx, dy) = gaps(a, b);
    if a.overlaps(b) {
        return -1.0;
    }
    (dx as f64).hypot(dy as f64)
}

/// The drawing of the one instance of a ring cell, where it is placed.
fn placed_inner(drawing: &Drawing) -> Drawing {
    let instance = &drawing.instances[0];
    drawing.children[&instance.cell].moved(instance.at)
}

#[test]
fn names_carry_the_whole_inner_name() {
    let nfet = device("nfet_g5v0d10v5_w4p8_l12_f1");
    assert_eq!(ring("p", &nfet).unwrap().name(), "ring_p_nfet_g5v0d10v5_w4p8_l12_f1");
    let pfet = device("pfet_g5v0d10v5_w7p5_l12_f1");
    assert_eq!(ring("n", &pfet).unwrap().name(), "ring_n_pfet_g5v0d10v5_w7p5_l12_f1");
    let pnp = device("pnp_05v5_w0p68_window1p7");
    assert_eq!(array(4, 4, &pnp).unwrap().name(), "array_4x4_pnp_05v5_w0p68_window1p7");
    assert_eq!(array(1, 4, &pnp).unwrap().name(), "array_1x4_pnp_05v5_w0p68_window1p7");

    let text = format!("{DEVICES}[[ring]]\nname = \"guarded\"\nkind = \"p\"\ncell = \"res_high_po_w1p41_l2p25_s1\"\n[[array]]\ncell = \"guarded\"\ncolumns = 2\nrows = 1\n[[ring]]\nkind = \"n\"\ncell = \"array_2x1_guarded\"\n");
    let cells = built(&text).unwrap();
    let names: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();
    assert!(names.ends_with(&["guarded", "array_2x1_guarded", "ring_n_array_2x1_guarded"]), "{names:?}");
    let outer = cells.last().unwrap();
    assert_eq!(outer.drawing.name, "ring_n_array_2x1_guarded");
    let spice = outer.netlist.as_ref().unwrap().spice("test");
    assert_eq!(spice.matches(".subckt").count(), 1, "{spice}");
    let order: Vec<usize> = ["\n* uses res_high_po_w1p41_l2p25_s1 ", "\n* uses guarded ", "\n* uses array_2x1_guarded ", "\n.subckt ring_n_array_2x1_guarded "]
        .iter()
        .map(|line| spice.find(line).unwrap_or_else(|| panic!("{line:?} missing from\n{spice}")))
        .collect();
    assert!(order.windows(2).all(|pair| pair[0] < pair[1]), "{spice}");
}

#[test]
fn refusals_name_the_fault() {
    let nfet = device("nfet_g5v0d10v5_w1_l0p5_f1");
    let kind = ring("x", &nfet).unwrap_err();
    assert!(kind.contains("\"x\"") && kind.contains("neither p"), "{kind}");
    assert!(ring("P", &nfet).is_err());
    for (columns, rows) in [(0, 1), (1, 0), (0, 0)] {
        let empty = array(columns, rows, &nfet).unwrap_err();
        assert!(empty.contains("at least one"), "{empty}");
    }
    let missing = built(&format!("{DEVICES}[[ring]]\nkind = \"p\"\ncell = \"nfet_nothing\"\n")).unwrap_err();
    assert!(missing.contains("nfet_nothing"), "{missing}");
    let missing = built(&format!("{DEVICES}[[array]]\ncell = \"nfet_nothing\"\ncolumns = 2\nrows = 2\n")).unwrap_err();
    assert!(missing.contains("nfet_nothing"), "{missing}");
    let looped = built(&format!("{DEVICES}[[ring]]\nname = \"one\"\nkind = \"p\"\ncell = \"two\"\n[[ring]]\nname = \"two\"\nkind = \"p\"\ncell = \"one\"\n")).unwrap_err();
    assert!(looped.contains("loop"), "{looped}");
    assert!(built(&format!("{DEVICES}[[array]]\ncell = \"pnp_05v5_w0p68_window0\"\ncolumns = 0\nrows = 2\n")).is_err());

    // thick oxide over only part of the cell would leave the ring's tap across the hvi edge
    let mut mixed = nfet.clone();
    let hvi = extent(&mixed.drawing, Layer::Hvi).unwrap();
    mixed.drawing.add(Layer::Tap, Rect::sized(hvi.x1 + 1000, 0, 500, 500));
    let oxide = ring("p", &mixed).unwrap_err();
    assert!(oxide.contains("hvi"), "{oxide}");
}


#[test]
fn every_port_is_labelled_on_metal_in_the_top_cell() {
    for cell in cells() {
        let drawing = cell.drawing().unwrap();
        for port in cell.ports() {
            let labels: Vec<_> = drawing.labels.iter().filter(|label| label.text == port.name).collect();
            assert!(!labels.is_empty(), "{}: {} has no label", cell.name(), port.name);
            assert!(labels.iter().all(|label| matches!(label.layer, Layer::Met1 | Layer::Met2)), "{}: {}", cell.name(), port.name);
        }
        for label in &drawing.labels {
            assert!(cell.ports().iter().any(|port| port.name == label.text), "{}: label {}", cell.name(), label.text);
        }
        let ports = cell.ports();
        assert!(ports.iter().filter(|port| port.usage == Use::Ground).count() <= 1, "{}: a second substrate port", cell.name());
        for (index, port) in ports.iter().enumerate() {
            assert!(!ports[..index].iter().any(|earlier| earlier.name == port.name), "{}: two ports {}", cell.name(), port.name);
        }
    }
}

#[test]
fn a_ring_adds_a_tie_only_off_the_inner_nets() {
    let tie = |kind: &str, inner: &str| ring(kind, &device(inner)).unwrap().tie.map(|port| (port.name, port.usage));
    assert_eq!(tie("p", "nfet_g5v0d10v5_w4p8_l12_f1"), None);
    assert_eq!(tie("p", "res_high_po_w1p41_l2p25_s1"), None);
    assert_eq!(tie("p", "pnp_05v5_w0p68_window1p7"), None);
    assert_eq!(tie("n", "pfet_g5v0d10v5_w7p5_l12_f1"), None);
    assert_eq!(tie("n", "nfet_g5v0d10v5_w4p8_l12_f1"), Some(("TIE".into(), Use::Power)));
    assert_eq!(tie("n", "res_high_po_w1p41_l2p25_s1"), Some(("TIE".into(), Use::Power)));
    assert_eq!(tie("n", "pnp_05v5_w0p68_window1p7"), Some(("TIE".into(), Use::Power)));
    assert_eq!(tie("p", "pfet_g5v0d10v5_w7p5_l12_f1"), Some(("TIE".into(), Use::Ground)));

    // a second ring takes a name of its own
    let inner = ring("p", &device("pfet_g5v0d10v5_w1_l0p5_f1")).unwrap().built().unwrap();
    let outer = ring("n", &inner).unwrap();
    assert_eq!(outer.tie.as_ref().map(|port| port.name.as_str()), Some("TIE1"));

    let cell = ring("n", &device("nfet_g5v0d10v5_w1_l0p5_f1")).unwrap();
    let netlist = cell.netlist();
    assert_eq!(netlist.ports, ["D", "G", "S", "B", "TIE"]);
    assert_eq!(netlist.elements.len(), 1);
    assert_eq!(netlist.elements[0].model, "nfet_g5v0d10v5_w1_l0p5_f1");
    assert_eq!(netlist.elements[0].nets, ["D", "G", "S", "B"]);
    assert_eq!(netlist.children.len(), 1);
}

/// The spacings that the rule manual asks between a ring's own layer and a layer inside it, in nm,
/// with the oxide they hold for. They are written out in tests/cases/ring_spacings.csv rather than
/// taken from the generator's table, so that a wrong entry there shows.
fn deck() -> Vec<(RingKind, Layer, Feature, Option<bool>, String, Nm)> {
    let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/ring_spacings.csv")).expect("tests/cases/ring_spacings.csv");
    let mut rows = Vec::new();
    for line in text.lines().skip(1) {
        let fields: Vec<&str> = line.split(',').collect();
        let [kind, layer, feature, oxide, rule, space] = fields[..] else { panic!("ring_spacings.csv: {line:?} has not six fields") };
        let kind = match kind {
            "p" => RingKind::P,
            "n" => RingKind::N,
            _ => panic!("ring_spacings.csv: ring {kind:?}"),
        };
        let layer = match layer {
            "Tap" => Layer::Tap,
            "Nwell" => Layer::Nwell,
            "Licon" => Layer::Licon,
            "Li" => Layer::Li,
            "Mcon" => Layer::Mcon,
            "Met1" => Layer::Met1,
            _ => panic!("ring_spacings.csv: layer {layer:?}"),
        };
        let feature = [Feature::NDiff, Feature::PDiff, Feature::NTap, Feature::PTap, Feature::Poly, Feature::ResistorPoly, Feature::Rpm, Feature::Nwell, Feature::DiffLicon, Feature::PolyLicon, Feature::Npc, Feature::Li, Feature::Mcon, Feature::Met1]
            .into_iter()
            .find(|each| format!("{each:?}") == feature)
            .unwrap_or_else(|| panic!("ring_spacings.csv: feature {feature:?}"));
        let oxide = match oxide {
            "thick" => Some(true),
            "thin" => Some(false),
            "any" => None,
            _ => panic!("ring_spacings.csv: oxide {oxide:?}"),
        };
        let space: Nm = space.parse().unwrap_or_else(|_| panic!("ring_spacings.csv: space {space:?}"));
        rows.push((kind, layer, feature, oxide, rule.to_string(), space));
    }
    assert!(rows.len() > 20, "ring_spacings.csv holds {} rows", rows.len());
    rows
}

/// The inner cell's shapes of one kind, told apart by their implant, marker and what lies under them.
fn inner_shapes(inner: &Drawing, which: Feature) -> Vec<Rect> {
    let flat = |layer: Layer| inner.flat(layer);
    let over = |shapes: Vec<Rect>, marks: &[Rect], wanted: bool| -> Vec<Rect> { shapes.into_iter().filter(|shape| marks.iter().any(|mark| mark.overlaps(shape)) == wanted).collect() };
    let (nsdm, psdm, rpm) = (flat(Layer::Nsdm), flat(Layer::Psdm), flat(Layer::Rpm));
    let active: Vec<Rect> = flat(Layer::Diff).into_iter().chain(flat(Layer::Tap)).collect();
    match which {
        Feature::NDiff => over(flat(Layer::Diff), &nsdm, true),
        Feature::PDiff => over(flat(Layer::Diff), &psdm, true),
        Feature::NTap => over(flat(Layer::Tap), &nsdm, true),
        Feature::PTap => over(flat(Layer::Tap), &psdm, true),
        Feature::Poly => over(flat(Layer::Poly), &rpm, false),
        Feature::ResistorPoly => over(flat(Layer::Poly), &rpm, true),
        Feature::Rpm => rpm,
        Feature::Nwell => flat(Layer::Nwell),
        Feature::DiffLicon => over(flat(Layer::Licon), &active, true),
        Feature::PolyLicon => over(over(flat(Layer::Licon), &active, false), &flat(Layer::Poly), true),
        Feature::Npc => flat(Layer::Npc),
        Feature::Li => flat(Layer::Li),
        Feature::Mcon => flat(Layer::Mcon),
        Feature::Met1 => flat(Layer::Met1),
        _ => Vec::new(),
    }
}

/// The least margin of a ring over the deck's spacings, and the first spacing it breaks, if any.
fn deck_margin(kind: RingKind, drawing: &Drawing, power_well: bool) -> (f64, Option<String>) {
    let inner = placed_inner(drawing);
    let thick = !inner.flat(Layer::Hvi).is_empty();
    let own = |layer: Layer| drawing.shapes.iter().filter(|(each, _)| *each == layer).map(|(_, rect)| *rect).collect::<Vec<Rect>>();
    let mut least = f64::INFINITY;
    for (ring_kind, layer, which, oxide, rule, space) in deck() {
        if ring_kind != kind || oxide.is_some_and(|wanted| wanted != thick) || (layer == Layer::Nwell && power_well) {
            continue;
        }
        for shape in own(layer) {
            for rect in inner_shapes(&inner, which) {
                let apart = distance(&shape, &rect);
                if apart < space as f64 {
                    return (apart - space as f64, Some(format!("ring {layer:?} {shape:?} is {apart} nm from {which:?} {rect:?}, below {rule} ({space} nm)")));
                }
                least = least.min(apart - space as f64);
            }
        }
    }
    (least, None)
}

#[test]
fn the_ring_keeps_the_rule_manual_spacings_and_no_more() {
    for inner in devices() {
        for kind in [RingKind::P, RingKind::N] {
            let cell = ring(if kind == RingKind::P { "p" } else { "n" }, &inner).unwrap();
            let drawing = cell.drawing().unwrap();
            let power_well = kind == RingKind::N && inner.ports.iter().any(|port| port.well);
            let (least, broken) = deck_margin(kind, &drawing, power_well);
            assert!(broken.is_none(), "{}: {}", cell.name(), broken.unwrap());
            assert!((0.0..5.0).contains(&least), "{}: the ring stands {least} nm further out than the rule manual asks", cell.name());
        }
    }
}

#[test]
fn a_ring_moved_in_by_one_grid_step_breaks_a_spacing() {
    let nfet = device("nfet_g5v0d10v5_w4p8_l12_f1");
    let cell = ring("p", &nfet).unwrap();
    let mut drawing = cell.drawing().unwrap();
    assert!(deck_margin(RingKind::P, &drawing, false).1.is_none());
    drawing.instances[0].at = drawing.instances[0].at + Point::new(-GRID, 0);
    let (_, broken) = deck_margin(RingKind::P, &drawing, false);
    assert!(broken.is_some_and(|text| text.contains("below")), "a ring 5 nm closer on one side keeps every spacing");
}

#[test]
fn a_ring_merges_what_it_should() {
    // the p ring's implant meets the nfet's, and thick oxide covers the ring
    let nfet = device("nfet_g5v0d10v5_w4p8_l12_f1");
    let drawing = ring("p", &nfet).unwrap().drawing().unwrap();
    let placed = placed_inner(&drawing);
    let inner_implant = extent(&placed, Layer::Psdm).unwrap();
    let ring_implant: Vec<Rect> = drawing.shapes.iter().filter(|(layer, _)| *layer == Layer::Psdm).map(|(_, rect)| *rect).collect();
    assert!(ring_implant.iter().all(|rect| gaps(rect, &inner_implant) == (0, 0)), "the ring's psdm stands apart from the nfet's");
    let hvi = drawing.shapes.iter().find(|(layer, _)| *layer == Layer::Hvi).unwrap().1;
    let taps: Vec<Rect> = drawing.shapes.iter().filter(|(layer, _)| *layer == Layer::Tap).map(|(_, rect)| *rect).collect();
    assert!(taps.iter().all(|tap| hvi.contains(&tap.grow(HVI_ENCLOSES_DIFF.value))));

    // the n ring's well joins the pfet's, and stays a frame round an nfet
    let pfet = device("pfet_g5v0d10v5_w7p5_l12_f1");
    let drawing = ring("n", &pfet).unwrap().drawing().unwrap();
    let inner_well = extent(&placed_inner(&drawing), Layer::Nwell).unwrap();
    assert!(drawing.shapes.iter().filter(|(layer, _)| *layer == Layer::Nwell).all(|(_, rect)| gaps(rect, &inner_well) == (0, 0)));
    let drawing = ring("n", &nfet).unwrap().drawing().unwrap();
    let placed = placed_inner(&drawing);
    let wells: Vec<Rect> = drawing.shapes.iter().filter(|(layer, _)| *layer == Layer::Nwell).map(|(_, rect)| *rect).collect();
    assert_eq!(wells.len(), 4);
    assert!(wells.iter().all(|well| well.width().min(well.height()) >= NWELL_WIDTH.value && !well.overlaps(&extent(&placed, Layer::Diff).unwrap())));

    // the pnp's metal fill blocks reach over the ring
    let pnp = device("pnp_05v5_w0p68_window1p7");
    let drawing = ring("p", &pnp).unwrap().drawing().unwrap();
    let metal = drawing.shapes.iter().filter(|(layer, _)| *layer == Layer::Met1).map(|(_, rect)| *rect).reduce(|total, rect| total.union(&rect)).unwrap();
    for layer in METAL_FILL_BLOCKS {
        assert!(drawing.shapes.iter().any(|(each, rect)| *each == layer && rect.contains(&metal)), "{layer:?}");
    }
}

#[test]
fn a_ring_is_closed_and_contacted_on_every_side() {
    for cell in cells().iter().filter(|cell| cell.name().starts_with("ring_")) {
        let drawing = cell.drawing().unwrap();
        let own = |layer: Layer| drawing.shapes.iter().filter(|(each, _)| *each == layer).map(|(_, rect)| *rect).collect::<Vec<Rect>>();
        let taps = own(Layer::Tap);
        let outer = taps.iter().copied().reduce(|total, rect| total.union(&rect)).unwrap();
        assert_eq!(taps.len(), 4, "{}", cell.name());
        for tap in &taps {
            assert!(own(Layer::Li).contains(tap), "{}: li", cell.name());
            assert!(own(Layer::Licon).iter().any(|cut| tap.contains(cut)), "{}: licon", cell.name());
            assert!(own(Layer::Mcon).iter().any(|cut| tap.contains(cut)), "{}: mcon", cell.name());
        }
        let strap = own(Layer::Met1).into_iter().reduce(|total, rect| total.union(&rect)).unwrap();
        assert_eq!(strap, outer.grow(MET1_ENCLOSES_MCON.value), "{}", cell.name());
    }
}

#[test]
fn array_ports_are_indexed_but_for_the_shared_nets() {
    let pnp = device("pnp_05v5_w0p68_window1p7");
    let cell = array(4, 4, &pnp).unwrap();
    let names: Vec<String> = cell.ports().into_iter().map(|port| port.name).collect();
    assert_eq!(names.len(), 1 + 2 * 16);
    assert_eq!(names[0], "C");
    for name in ["B_0_3", "E_2_1", "B_3_3", "E_0_0"] {
        assert!(names.contains(&name.to_string()), "{name} missing from {names:?}");
    }
    assert!(!names.iter().any(|name| name.starts_with("C_")));
    let netlist = cell.netlist();
    assert_eq!(netlist.elements.len(), 16);
    assert!(netlist.elements.iter().all(|element| element.model == pnp.name && element.nets[0] == "C"));
    let copy = netlist.elements.iter().find(|element| element.name == "x2_1").unwrap();
    assert_eq!(copy.nets, ["C", "B_2_1", "E_2_1"]);

    // the pfets' wells merge, so B is one port
    let pfet = device("pfet_g5v0d10v5_w1_l0p5_f1");
    let cell = array(2, 2, &pfet).unwrap();
    assert_eq!(cell.common, ["B"]);
    assert!(cell.ports().iter().any(|port| port.name == "B" && port.usage == Use::Power));
    let nfet = device("nfet_g5v0d10v5_w1_l0p5_f1");
    let names: Vec<String> = array(2, 2, &nfet).unwrap().ports().into_iter().map(|port| port.name).collect();
    assert_eq!(names.iter().filter(|name| name.starts_with('B')).count(), 1);
    assert!(names.contains(&"G_1_0".to_string()));

    // an n ring's tie well joins across copies too
    let ringed = ring("n", &nfet).unwrap().built().unwrap();
    let cell = array(2, 2, &ringed).unwrap();
    assert_eq!(cell.common, ["B", "TIE"]);
}

#[test]
fn array_pitch_follows_the_table() {
    for inner in devices() {
        for (columns, rows) in [(2, 2), (3, 1), (1, 3)] {
            let cell = array(columns, rows, &inner).unwrap();
            let drawing = cell.drawing().unwrap();
            assert_eq!(drawing.instances.len(), columns * rows);
            let tile = &inner.drawing;
            let taps = extent(tile, Layer::Tap).unwrap();
            for (axis, count, length) in [(cell.x, columns, taps.width()), (cell.y, rows, taps.height())] {
                if count < 2 {
                    continue;
                }
                match axis.meeting {
                    Meeting::Shared => assert!(axis.pitch < length, "{}: {axis:?}", cell.name()),
                    Meeting::Merged => assert!(axis.pitch >= length, "{}: {axis:?}", cell.name()),
                    Meeting::Apart => assert!(axis.pitch >= length + DIFFTAP_SPACE.value, "{}: {axis:?}", cell.name()),
                }
                if axis.meeting == Meeting::Shared {
                    continue;
                }
                // copies standing apart keep every layer's spacing
                for layer in LAYERS {
                    let Some(extent) = extent(tile, layer) else { continue };
                    let Copies::Space(rule) = copy_rule(layer, &cell.tile) else { continue };
                    if layer == Layer::Tap && axis.meeting == Meeting::Merged {
                        continue;
                    }
                    let length = if axis == cell.x { extent.width() } else { extent.height() };
                    assert!(axis.pitch >= length + rule.value, "{}: {layer:?} at pitch {} ({})", cell.name(), axis.pitch, rule.name);
                }
            }
        }
    }
}

#[test]
fn grid_arrays_meet_as_expected() {
    // pnp wells are bases, one net a copy, so the pitch is the well and nwell.2a
    let pnp = device("pnp_05v5_w0p68_window1p7");
    let well = extent(&pnp.drawing, Layer::Nwell).unwrap();
    let cell = array(4, 4, &pnp).unwrap();
    assert_eq!(cell.x.pitch, well.width() + NWELL_SPACE.value);
    assert_eq!(cell.y.pitch, well.height() + NWELL_SPACE.value);
    assert_eq!(cell.x.meeting, Meeting::Merged);
    let column = array(1, 4, &pnp).unwrap();
    assert_eq!(column.y, cell.y);

    // the gaps between collector rings are tap, under bridged psdm and metal blocks
    let drawing = cell.drawing().unwrap();
    let joins = |layer: Layer| drawing.shapes.iter().filter(|(each, _)| *each == layer).count();
    assert_eq!(joins(Layer::Tap), 3 + 3);
    assert_eq!(joins(Layer::Psdm), 3 + 3);
    assert_eq!(joins(Layer::FillObsM1), 3 + 3);
    assert_eq!(joins(Layer::Nwell), 0);

    // nfets share their rings where the rings' contacts allow, and never sit closer than hvntm allows
    let nfet = device("nfet_g5v0d10v5_w4p8_l12_f1");
    let cell = array(2, 2, &nfet).unwrap();
    let taps = extent(&nfet.drawing, Layer::Tap).unwrap();
    assert_eq!(cell.y, Axis { pitch: taps.height() - GuardRing::narrow_width(), meeting: Meeting::Shared });
    let diffusion = extent(&nfet.drawing, Layer::Diff).unwrap();
    assert!(cell.x.pitch >= diffusion.width() + MV_NDIFF_SPACE.value);
}

#[test]
fn array_labels_sit_on_their_copies() {
    let pnp = device("pnp_05v5_w0p68_window0");
    let cell = array(2, 3, &pnp).unwrap();
    let drawing = cell.drawing().unwrap();
    let emitter = pnp.drawing.labels.iter().find(|label| label.text == "E").unwrap();
    for row in 0..3 {
        for column in 0..2 {
            let instance = drawing.instances.iter().find(|instance| {
                instance.at == Point::new(drawing.instances[0].at.x + column as Nm * cell.x.pitch, drawing.instances[0].at.y + row as Nm * cell.y.pitch)
            });
            let instance = instance.unwrap_or_else(|| panic!("no copy at {column}, {row}"));
            let label = drawing.labels.iter().find(|label| label.text == format!("E_{column}_{row}")).unwrap();
            assert_eq!(label.shape, emitter.shape.moved(instance.at));
        }
    }
}
