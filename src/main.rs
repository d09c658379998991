use std::path::PathBuf;
use std::process::ExitCode;

fn usage() -> ExitCode {
    eprintln!("usage: revealspot build DESCRIPTION [--out FOLDER]");
    ExitCode::from(2)
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    if arguments.first().map(String::as_str) != Some("build") || arguments.len() < 2 {
        return usage();
    }
    let description = PathBuf::from(&arguments[1]);
    let out = match arguments.get(2).map(String::as_str) {
        None => PathBuf::from("build"),
        Some("--out") if arguments.len() == 4 => PathBuf::from(&arguments[3]),
        _ => return usage(),
    };
    let result = revealspot::read_description(&description)
        .and_then(|parsed| revealspot::build(&parsed))
        .and_then(|built| revealspot::write(&built, &out));
    match result {
        Ok(files) => {
            for file in files {
                println!("wrote {}", file.display());
            }
            ExitCode::SUCCESS
        }
        Err(message) => {
            eprintln!("revealspot: {message}");
            ExitCode::FAILURE
        }
    }
}
