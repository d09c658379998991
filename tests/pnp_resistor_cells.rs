use revealspot::devices::pnp::{Pnp, PnpCell, PnpDescription};
use revealspot::devices::resistor::{ResistorCell, ResistorDescription};
use revealspot::drawing::Drawing;
use revealspot::geometry::Rect;
use revealspot::tech::*;
use revealspot::{Built, Generator};

fn pnp(window: f64) -> Result<PnpCell, String> {
    PnpCell::from_description(&PnpDescription { name: None, window, window_x: None })
}

fn resistor(w: f64, l: f64, segments: usize) -> Result<ResistorCell, String> {
    ResistorCell::from_description(&ResistorDescription { name: None, w, l, segments })
}

fn built(text: &str) -> Result<Vec<Built>, String> {
    let description: revealspot::Description = toml::from_str(text).map_err(|error| error.to_string())?;
    revealspot::build(&description)
}

fn checked_cells() -> Vec<Box<dyn Generator>> {
    let mut cells: Vec<Box<dyn Generator>> = vec![Box::new(pnp(0.0).unwrap()), Box::new(pnp(1.7).unwrap())];
    for (w, l, segments) in [(1.41, 2.25, 1), (0.69, 10.0, 1), (0.35, 2.0, 1), (0.69, 2.0, 1), (2.85, 5.0, 1), (5.73, 5.0, 1), (1.41, 2.25, 2), (0.35, 0.51, 1), (0.35, 0.51, 3)] {
        cells.push(Box::new(resistor(w, l, segments).unwrap()));
    }
    cells
}

fn distance(a: &Rect, b: &Rect) -> f64 {
    let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0) as f64;
    let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0) as f64;
    dx.hypot(dy)
}

fn area_um2(drawing: &Drawing) -> f64 {
    drawing.bounds().unwrap().area() as f64 / 1e6
}

#[test]
fn names_follow_the_parameters() {
    assert_eq!(pnp(0.0).unwrap().name(), "pnp_05v5_w0p68_window0");
    assert_eq!(pnp(1.7).unwrap().name(), "pnp_05v5_w0p68_window1p7");
    assert_eq!(resistor(1.41, 2.25, 1).unwrap().name(), "res_high_po_w1p41_l2p25_s1");
    assert_eq!(resistor(0.69, 10.0, 4).unwrap().name(), "res_high_po_w0p69_l10_s4");
}

#[test]
fn names_come_from_the_table() {
    let cells = built("[[pnp]]\n[[pnp]]\nname = \"photo\"\nwindow = 1.7\n[[resistor]]\nw = 0.35\nl = 2.0\n[[resistor]]\nname = \"ladder_end\"\nw = 1.41\nl = 2.25\nsegments = 2\n").unwrap();
    let names: Vec<&str> = cells.iter().map(|cell| cell.name.as_str()).collect();
    assert_eq!(names, ["pnp_05v5_w0p68_window0", "photo", "res_high_po_w0p35_l2_s1", "ladder_end"]);
    let ladder_end = &cells[3];
    assert_eq!(ladder_end.drawing.name, "ladder_end");
    assert_eq!(ladder_end.netlist.as_ref().unwrap().name, "ladder_end");
}

#[test]
fn refusals_name_the_rule_or_the_model() {
    let width = resistor(1.0, 2.25, 1).unwrap_err();
    assert!(width.contains("no width of the sky130_fd_pr__res_high_po model"), "{width}");
    let short = resistor(0.35, 0.505, 1).unwrap_err();
    assert!(short.contains(RESISTOR_BODY_LENGTH.name) && short.contains("0.51 um"), "{short}");
    assert!(resistor(0.35, RESISTOR_BODY_LENGTH.value as f64 / 1000.0, 1).is_ok());
    let none = resistor(1.41, 2.25, 0).unwrap_err();
    assert!(none.contains("segments 0"), "{none}");
    let off_grid = resistor(1.41, 2.252, 1).unwrap_err();
    assert!(off_grid.contains("5 nm"), "{off_grid}");
    let negative = pnp(-0.5).unwrap_err();
    assert!(negative.contains("negative") && negative.contains("difftap.8"), "{negative}");
    let window_off_grid = pnp(0.002).unwrap_err();
    assert!(window_off_grid.contains("5 nm"), "{window_off_grid}");
    assert!(built("[[resistor]]\nw = 0.69\nl = 2.0\nsegments = 0\n").is_err());
}


#[test]
fn every_port_is_labelled_on_metal_one() {
    for cell in checked_cells() {
        let drawing = cell.drawing().unwrap();
        for port in cell.ports() {
            let labels: Vec<_> = drawing.labels.iter().filter(|label| label.text == port.name).collect();
            assert_eq!(labels.len(), 1, "{}: {}", cell.name(), port.name);
            assert_eq!(labels[0].layer, Layer::Met1);
            assert!(drawing.flat(Layer::Met1).iter().any(|metal| metal.contains(&labels[0].shape)), "{}: {} is on no metal", cell.name(), port.name);
        }
    }
}

#[test]
fn the_marker_is_wide_enough_at_every_width() {
    for width in RES_HIGH_PO_WIDTHS {
        let cell = resistor(width as f64 / 1000.0, 2.0, 1).unwrap();
        let drawing = cell.drawing().unwrap();
        let poly = drawing.flat(Layer::Poly)[0];
        for marker in drawing.flat(Layer::Rpm) {
            assert!(marker.width().min(marker.height()) >= RPM_WIDTH.value, "w {width}: marker {marker:?}");
            assert!(marker.contains(&poly.grow(RPM_ENCLOSES_POLY.value)), "w {width}: marker {marker:?}");
        }
    }
    let narrow = resistor(0.35, 2.0, 1).unwrap().drawing().unwrap();
    assert_eq!(narrow.flat(Layer::Rpm)[0].height(), 1270);
}

#[test]
fn heads_hold_the_licons_the_rules_allow() {
    for (width, cuts) in RES_HIGH_PO_WIDTHS.iter().zip(RES_HIGH_PO_HEAD_CUTS) {
        let segments = 2;
        let drawing = resistor(*width as f64 / 1000.0, 1.0, segments).unwrap().drawing().unwrap();
        let slots = drawing.flat(Layer::Licon).into_iter().filter(|cut| cut.width().min(cut.height()) == RESISTOR_LICON_WIDTH.value).count();
        assert_eq!(slots, cuts * (segments + 1), "w {width}");
    }
}

#[test]
fn the_body_ring_is_closed_and_clear_of_the_strip() {
    for (w, l, segments) in [(0.35, 0.51, 1), (1.41, 2.25, 2), (5.73, 5.0, 1)] {
        let drawing = resistor(w, l, segments).unwrap().drawing().unwrap();
        let poly = drawing.flat(Layer::Poly)[0];
        let taps = drawing.flat(Layer::Tap);
        for tap in &taps {
            assert!(distance(tap, &poly) >= POLY_RESISTOR_TO_DIFF.value as f64, "{tap:?} is nearer the strip than poly.9");
            assert!(tap.width().min(tap.height()) >= DIFF_WIDTH.value);
        }
        let outer = taps.iter().skip(1).fold(taps[0], |total, tap| total.union(tap));
        let hole = poly.grow(POLY_RESISTOR_TO_DIFF.value);
        for side in outer.ring_sides(&hole) {
            let covered: i128 = taps.iter().filter(|tap| side.contains(tap)).map(|tap| tap.area()).sum();
            assert_eq!(covered, side.area(), "w {w}: ring side {side:?} is open");
        }
    }
}

#[test]
fn area_goals_are_met() {
    assert!(area_um2(&resistor(1.41, 2.25, 1).unwrap().drawing().unwrap()) <= 23.56);
    assert!(area_um2(&resistor(0.69, 10.0, 1).unwrap().drawing().unwrap()) <= 35.19);
}

#[test]
fn netlist_holds_one_device_a_segment() {
    let cell = resistor(1.41, 2.25, 3).unwrap();
    let netlist = cell.netlist();
    assert_eq!(netlist.ports, ["R0", "R1", "R2", "R3", "B"]);
    assert_eq!(netlist.elements.len(), 3);
    let spice = netlist.spice("test");
    assert!(spice.contains("xr1 R0 R1 B sky130_fd_pr__res_high_po w=1.41 l=2.25\n"), "{spice}");
    assert!(spice.contains("xr3 R2 R3 B sky130_fd_pr__res_high_po w=1.41 l=2.25\n"), "{spice}");
    assert!(!spice.contains("m="), "{spice}");

    let photo = pnp(1.7).unwrap().netlist();
    assert_eq!(photo.elements.len(), 1);
    assert!(photo.spice("test").contains("xq1 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68\n"));
}

#[test]
fn no_thick_oxide_in_the_pnp_cell() {
    for window in [0.0, 1.7] {
        let drawing = pnp(window).unwrap().drawing().unwrap();
        assert!(drawing.flat(Layer::Hvi).is_empty(), "window {window}");
        assert_eq!(drawing.flat(Layer::PnpId).len(), 1);
    }
}

#[test]
fn the_pnp_cell_holds_the_pixel_pnp() {
    let pixel_pnp = Pnp::square(1700).draw("pnp").drawing;
    let cell = pnp(1.7).unwrap().drawing().unwrap();
    for (layer, rect) in &pixel_pnp.shapes {
        assert!(cell.shapes.contains(&(*layer, *rect)), "{layer:?} {rect:?} is missing");
    }
    let well = cell.flat(Layer::Nwell)[0];
    let taps = cell.flat(Layer::Tap);
    assert!(taps.iter().filter(|tap| !well.contains(tap)).all(|tap| distance(tap, &well) >= PTAP_TO_NWELL.value as f64));
}
