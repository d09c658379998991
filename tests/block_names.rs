use std::process::Command;

use revealspot::Built;

const PIXEL: &str = "[[pixel]]\nsizing = \"test\"\npair = { w = 4.8, l = 12.0 }\nmirror = { w = 7.0, l = 12.0 }\nladder = { w = 1.41, l = 2.25 }\nlight_window = 0.3\nlight_window_x = 5.7\n";

fn built(text: &str) -> Result<Vec<Built>, String> {
    revealspot::build(&toml::from_str(text).map_err(|error| error.to_string())?)
}

fn names(cells: &[Built]) -> Vec<String> {
    cells.iter().map(|cell| cell.name.clone()).collect()
}

#[test]
fn blocks_are_named_from_their_sizes() {
    let text = format!("{PIXEL}[[column]]\npixel = \"pixel_pair_w4p8_l12_mirror_w7_l12_ladder_w1p41_l2p25_window0p3_x5p7\"\npixels = 2\n");
    let cells = built(&text).unwrap();
    assert_eq!(
        names(&cells),
        ["pixel_pair_w4p8_l12_mirror_w7_l12_ladder_w1p41_l2p25_window0p3_x5p7", "column_2_pixel_pair_w4p8_l12_mirror_w7_l12_ladder_w1p41_l2p25_window0p3_x5p7"]
    );
    let column = cells[1].netlist.as_ref().unwrap();
    assert!(column.elements.iter().all(|element| element.model == cells[0].name));
    assert!(cells[1].drawing.children.contains_key(&cells[0].name));
}

#[test]
fn two_columns_of_different_pairs_do_not_share_a_name() {
    let wider = PIXEL.replace("w = 4.8", "w = 6.0");
    let column = |pixel: &str| format!("[[column]]\npixel = \"{pixel}\"\npixels = 2\n");
    let narrow_name = "pixel_pair_w4p8_l12_mirror_w7_l12_ladder_w1p41_l2p25_window0p3_x5p7";
    let wide_name = "pixel_pair_w6_l12_mirror_w7_l12_ladder_w1p41_l2p25_window0p3_x5p7";
    let first = built(&format!("{PIXEL}{}", column(narrow_name))).unwrap();
    let second = built(&format!("{wider}{}", column(wide_name))).unwrap();
    for cell in &first {
        assert!(!second.iter().any(|other| other.name == cell.name), "{} in both", cell.name);
    }

    // both in one description, in either order
    for (one, other) in [(PIXEL, wider.as_str()), (wider.as_str(), PIXEL)] {
        let both = built(&format!("{one}{other}{}{}", column(narrow_name), column(wide_name))).unwrap();
        assert_eq!(both.len(), 4);
    }
}

#[test]
fn a_given_name_shared_by_two_blocks_is_refused() {
    let named = PIXEL.replace("[[pixel]]\n", "[[pixel]]\nname = \"pixel\"\n");
    let wider = named.replace("w = 4.8", "w = 6.0");
    let error = built(&format!("{named}{wider}")).unwrap_err();
    assert!(error.contains("two cells are named pixel"), "{error}");

    let columns = format!("{named}[[column]]\nname = \"column\"\npixel = \"pixel\"\npixels = 2\n[[column]]\nname = \"column\"\npixel = \"pixel\"\npixels = 3\n");
    let error = built(&columns).unwrap_err();
    assert!(error.contains("two cells are named column"), "{error}");
}

#[test]
fn a_column_of_an_unknown_pixel_is_refused() {
    let error = built(&format!("{PIXEL}[[column]]\npixel = \"pixel\"\npixels = 2\n")).unwrap_err();
    assert!(error.contains("the column names pixel, which no cell of the description is"), "{error}");
    let error = built("[[column]]\npixel = \"pixel\"\npixels = 2\n").unwrap_err();
    assert!(error.contains("the column names pixel, which no cell of the description is"), "{error}");
    let error = built("[[nfet]]\nname = \"pixel\"\nw = 4.8\nl = 12\n[[column]]\npixel = \"pixel\"\npixels = 2\n").unwrap_err();
    assert!(error.contains("the column names pixel, which is not a pixel"), "{error}");
}

#[test]
fn a_tile_without_a_name_carries_its_cells_names() {
    let text = "[[receptor]]\naxis = \"x\"\nwindow = 1.675\nwindow_x = 1.635\n[[receptor]]\naxis = \"y\"\nwindow = 1.675\nwindow_x = 1.635\n\
        [[array]]\ncells = [\"receptor_x_window1p675_x1p635\", \"receptor_y_window1p675_x1p635\"]\npattern = \"checkerboard\"\ncolumns = 2\nrows = 2\n\
        [[edge_array]]\npair = { w = 18.3, l = 3.0 }\nmirror = { w = 28.0, l = 3.0 }\nladder = { w = 1.41, l = 2.25 }\nfollowers = 2\nrows = 1\n\
        [[tile]]\nreceptors = \"array_2x2_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635\"\nedge = \"edge_array_2_r1_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25\"\n";
    let cells = built(text).unwrap();
    assert_eq!(
        cells.last().unwrap().name,
        "tile_array_2x2_checker_receptor_x_window1p675_x1p635_receptor_y_window1p675_x1p635_edge_array_2_r1_follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25"
    );
}

#[test]
fn help_exits_cleanly_and_build_names_its_cells() {
    let program = env!("CARGO_BIN_EXE_revealspot");
    for flag in ["--help", "-h", "help"] {
        let output = Command::new(program).arg(flag).output().unwrap();
        assert!(output.status.success(), "{flag}");
        assert!(String::from_utf8_lossy(&output.stdout).contains("usage: revealspot build"), "{flag}");
    }
    let output = Command::new(program).output().unwrap();
    assert_eq!(output.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&output.stderr).contains("usage"));
    let output = Command::new(program).args(["build", "a.toml", "--bogus", "x"]).output().unwrap();
    assert_eq!(output.status.code(), Some(2));

    let folder = std::env::temp_dir().join(format!("revealspot_{}_names", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let description = folder.join("description.toml");
    std::fs::write(&description, "[[nfet]]\nw = 1.0\nl = 0.5\n[[pfet]]\nw = 1.0\nl = 0.5\n").unwrap();
    let output = Command::new(program).arg("build").arg(&description).arg("--out").arg(folder.join("out")).output().unwrap();
    assert!(output.status.success());
    let printed = String::from_utf8_lossy(&output.stdout).to_string();
    assert!(printed.contains("wrote nfet_g5v0d10v5_w1_l0p5_f1\nwrote pfet_g5v0d10v5_w1_l0p5_f1\n"), "{printed}");
    assert!(folder.join("out/spice/pfet_g5v0d10v5_w1_l0p5_f1.spice").exists());
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn every_subcircuit_is_written_once_in_a_file_of_its_own() {
    let folder = std::env::temp_dir().join(format!("revealspot_{}_once", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let description = folder.join("description.toml");
    let edge = "[[edge_array]]\npair = { w = 18.3, l = 3.0 }\nmirror = { w = 28.0, l = 3.0 }\nladder = { w = 1.41, l = 2.25 }\nfollowers = 2\nrows = 1\n";
    std::fs::write(&description, format!("[[pair]]\ndevice = \"nfet\"\nw = 4.8\nl = 12.0\n[[ring]]\nkind = \"p\"\ncell = \"pair_nfet_w4p8_l12_f1\"\n{edge}")).unwrap();
    let out = folder.join("out");
    let output = Command::new(env!("CARGO_BIN_EXE_revealspot")).arg("build").arg(&description).arg("--out").arg(&out).output().unwrap();
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));

    // the follower has no table, yet the edge array's file names it
    let mut files: Vec<String> = std::fs::read_dir(out.join("spice")).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().to_string()).collect();
    files.sort();
    assert!(files.contains(&"follower_pair_w18p3_l3_mirror_w28_l3_ladder_w1p41_l2p25.spice".to_string()), "{files:?}");
    for file in &files {
        let text = std::fs::read_to_string(out.join("spice").join(file)).unwrap();
        assert_eq!(text.matches(".subckt").count(), 1, "{file}");
        assert!(text.contains(&format!(".subckt {} ", file.trim_end_matches(".spice"))), "{file}");
        for used in text.lines().filter_map(|line| line.strip_prefix("* uses ")) {
            let named = used.split(" from ").nth(1).unwrap();
            assert!(files.iter().any(|file| file == named), "{file} uses {named}");
        }
    }
    std::fs::remove_dir_all(&folder).unwrap();
}
