use std::panic::{catch_unwind, AssertUnwindSafe};

fn build(text: &str) -> Result<Vec<revealspot::Built>, String> {
    let description: revealspot::Description = toml::from_str(text).map_err(|error| error.to_string())?;
    match catch_unwind(AssertUnwindSafe(|| revealspot::build(&description))) {
        Ok(result) => result,
        Err(_) => panic!("the generator panicked on\n{text}"),
    }
}

// the rules that the generators cite, as tech.rs names them (poly.13, licon.9+psdm.5a)
fn rule_names() -> Vec<String> {
    let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/src/tech.rs")).expect("src/tech.rs");
    let mut names: Vec<String> = Vec::new();
    for line in text.lines() {
        let Some((constant, rest)) = line.trim().split_once(" = \"") else { continue };
        let Some((name, value)) = rest.split_once("\", ") else { continue };
        let named = constant.chars().all(|letter| letter.is_ascii_uppercase() || letter.is_ascii_digit() || letter == '_');
        if named && value.trim_end_matches(';').replace('_', "").parse::<i64>().is_ok() {
            names.extend(name.split('+').map(str::to_string));
        }
    }
    assert!(names.len() > 50, "src/tech.rs holds only {} rule names", names.len());
    names
}

// a refusal names a rule that a generator cites, the model's bins or widths, or the manufacturing grid
fn names_a_rule(message: &str) -> bool {
    let cited = rule_names().iter().any(|name| {
        message.match_indices(name.as_str()).any(|(at, _)| {
            let before = message[..at].chars().next_back();
            let after = message[at + name.len()..].chars().next();
            !before.is_some_and(|letter| letter.is_ascii_alphanumeric() || letter == '.') && !after.is_some_and(|letter| letter.is_ascii_alphanumeric())
        })
    });
    cited || message.contains("model") || message.contains("manufacturing grid")
}

fn accepted(table: &str, text: &str) {
    let cells = build(text).unwrap_or_else(|message| panic!("[[{table}]] {text} was refused: {message}"));
    assert!(!cells.is_empty());
    for cell in &cells {
        for (layer, rect) in &cell.drawing.shapes {
            assert!(!rect.is_empty(), "{}: an empty {layer:?}", cell.name);
        }
        assert!(cell.netlist.as_ref().is_some_and(|netlist| !netlist.elements.is_empty()), "{} has no devices", cell.name);
        assert!(!cell.netlist.as_ref().unwrap().spice("sweep").contains(" m="), "{} uses m=", cell.name);
    }
}

// either outcome may stand, but a refusal must name its rule
fn built_or_ruled(table: &str, text: &str) {
    match build(text) {
        Ok(_) => accepted(table, text),
        Err(message) => assert!(names_a_rule(&message), "[[{table}]] {text} was refused without a rule: {message}"),
    }
}

fn refused(table: &str, text: &str) {
    match build(text) {
        Ok(_) => panic!("[[{table}]] {text} was built"),
        Err(message) => assert!(names_a_rule(&message), "[[{table}]] {text} was refused without a rule: {message}"),
    }
}

// a count of none is no rule of the manual, so its refusal is held to its own words
fn refused_saying(table: &str, text: &str, says: &str) {
    match build(text) {
        Ok(_) => panic!("[[{table}]] {text} was built"),
        Err(message) => assert!(message.contains(says), "[[{table}]] {text} was refused with {message}"),
    }
}

#[test]
fn rule_names_are_recognised() {
    assert!(names_a_rule("pair: L 0.4 um is below poly.13 (0.5 um)"));
    assert!(names_a_rule("rpm.1a"));
    assert!(names_a_rule("(LU.2)"));
    assert!(names_a_rule("keeps licon.9+psdm.5a"));
    assert!(names_a_rule("outside the model bins"));
    assert!(!names_a_rule("something went wrong at 0.5 um"));
    assert!(!names_a_rule(""));

    // a letter-digit pair that no generator cites, or a cited name inside a longer one, is no rule
    assert!(!names_a_rule("the pitch is 2.5 um (v1.2)"));
    assert!(!names_a_rule("poly.99 is not in the manual"));
    assert!(!names_a_rule("rpm.1ab"));
    assert!(!names_a_rule("xpoly.13"));
}

#[test]
fn mos_grid_ends_build() {
    let widths = [0.42, 0.425, 1.0, 99.995, 100.0];
    let lengths = [0.5, 0.505, 0.6, 0.7, 0.715, 0.8, 1.0, 99.995, 100.0];
    for table in ["nfet", "pfet"] {
        for w in widths {
            for l in lengths {
                accepted(table, &format!("[[{table}]]\nw = {w}\nl = {l}\n"));
                for fingers in [2, 5] {
                    built_or_ruled(table, &format!("[[{table}]]\nw = {w}\nl = {l}\nfingers = {fingers}\n"));
                }
            }
        }
    }
}

#[test]
fn mos_fingers_far_from_the_ring_are_refused_by_latch_up() {
    accepted("nfet", "[[nfet]]\nw = 28.85\nl = 20.0\nfingers = 2\n");
    refused("nfet", "[[nfet]]\nw = 30.0\nl = 20.0\nfingers = 2\n");
    refused("pfet", "[[pfet]]\nw = 30.0\nl = 20.0\nfingers = 2\n");
}

#[test]
fn mos_points_past_the_limits_are_refused() {
    for table in ["nfet", "pfet"] {
        for (w, l, fingers) in [(1.0, 0.495, 1), (1.0, 100.005, 1), (0.415, 1.0, 1), (100.005, 1.0, 1), (1.0, 0.502, 1), (-1.0, 1.0, 1)] {
            refused(table, &format!("[[{table}]]\nw = {w}\nl = {l}\nfingers = {fingers}\n"));
        }
        refused_saying(table, &format!("[[{table}]]\nw = 1.0\nl = 1.0\nfingers = 0\n"), "at least one");
    }
}

#[test]
fn pnp_grid_ends_build() {
    for window in [0.0, 0.005, 1.7, 10.0] {
        accepted("pnp", &format!("[[pnp]]\nwindow = {window}\n"));
    }
}

#[test]
fn pnp_points_past_the_limits_are_refused() {
    for window in [-0.005, 0.002] {
        refused("pnp", &format!("[[pnp]]\nwindow = {window}\n"));
    }
}

#[test]
fn resistor_grid_ends_build() {
    for w in [0.35, 0.69, 1.41, 2.85, 5.73] {
        for l in [0.51, 0.515, 2.25, 99.995, 100.0] {
            for segments in [1, 2, 32] {
                accepted("resistor", &format!("[[resistor]]\nw = {w}\nl = {l}\nsegments = {segments}\n"));
            }
        }
    }
}

#[test]
fn resistor_points_past_the_limits_are_refused() {
    for (w, l) in [(0.36, 2.25), (1.4, 2.25), (0.35, 0.505), (1.41, 2.252), (5.735, 2.25)] {
        refused("resistor", &format!("[[resistor]]\nw = {w}\nl = {l}\n"));
    }
    refused_saying("resistor", "[[resistor]]\nw = 1.41\nl = 2.25\nsegments = 0\n", "at least one");
}

#[test]
fn every_table_refuses_a_name_that_no_format_takes() {
    for text in ["[[nfet]]\nname = \"a b\"\nw = 1.0\nl = 1.0\n", "[[pnp]]\nname = \"9pnp\"\n", "[[resistor]]\nname = \"r-1\"\nw = 1.41\nl = 2.25\n"] {
        refused_saying("named", text, "cell name");
    }
    accepted("named", "[[resistor]]\nname = \"ladder_half\"\nw = 1.41\nl = 2.25\n");
}

#[test]
fn ladder_grid_ends_build_with_its_taps() {
    for w in [0.35, 5.73] {
        for segments in [1, 2, 32] {
            accepted("ladder", &format!("[[ladder]]\nw = {w}\nl = 0.51\nsegments = {segments}\n"));
        }
    }
    let ladder = build("[[ladder]]\nw = 1.41\nl = 2.25\nsegments = 8\n").unwrap().remove(0);
    assert_eq!(ladder.name, "ladder_w1p41_l2p25_s8");
    let netlist = ladder.netlist.unwrap();
    assert_eq!(netlist.ports.first().map(String::as_str), Some("T0"));
    assert_eq!(netlist.ports[8], "T8");
    assert_eq!(netlist.elements[7].nets, ["T7", "T8", "B"]);
    let labels: Vec<&str> = ladder.drawing.labels.iter().map(|label| label.text.as_str()).collect();
    assert!(labels.contains(&"T0") && labels.contains(&"T8") && labels.contains(&"B") && !labels.iter().any(|text| text.starts_with('R')));
}

#[test]
fn ladder_points_past_the_limits_are_refused() {
    refused("ladder", "[[ladder]]\nw = 1.4\nl = 2.25\nsegments = 4\n");
    refused("ladder", "[[ladder]]\nw = 1.41\nl = 0.505\nsegments = 4\n");
    refused_saying("ladder", "[[ladder]]\nw = 1.41\nl = 2.25\nsegments = 0\n", "at least one");
}
