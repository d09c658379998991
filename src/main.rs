use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: revealspot build DESCRIPTION [--out FOLDER]

Builds every cell of the description into FOLDER/gds, FOLDER/spice and FOLDER/lef (FOLDER is build
unless given) and prints the name of each cell it wrote. A point that the rules or the model bins
refuse is named with its rule, and nothing is written.";

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    if matches!(arguments.first().map(String::as_str), Some("--help" | "-h" | "help")) {
        println!("{USAGE}");
        return ExitCode::SUCCESS;
    }
    let out = match arguments.iter().map(String::as_str).collect::<Vec<_>>()[..] {
        ["build", _] => PathBuf::from("build"),
        ["build", _, "--out", folder] => PathBuf::from(folder),
        _ => {
            eprintln!("{USAGE}");
            return ExitCode::from(2);
        }
    };
    let description = PathBuf::from(&arguments[1]);
    let result = revealspot::read_description(&description).and_then(|parsed| revealspot::build(&parsed)).and_then(|built| {
        revealspot::write(&built, &out)?;
        Ok(built)
    });
    match result {
        Ok(built) => {
            for cell in &built {
                println!("wrote {}", cell.name);
            }
            println!("{} cells in {}", built.len(), out.display());
            ExitCode::SUCCESS
        }
        Err(message) => {
            eprintln!("revealspot: {message}");
            ExitCode::FAILURE
        }
    }
}
