// ----------------------------------------------------------------------------
// ferry.rs : command line of the readout crate
// ----------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use ferry_readout::kit::Kit;
use ferry_readout::{matrix, write_views, Error, Primitive};

const USAGE: &str = "usage: ferry build [--out DIR] [CELL ...]\n       ferry list";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("ferry: {message}");
            ExitCode::FAILURE
        }
    }
}

fn run(args: &[String]) -> Result<(), String> {
    let Some((command, rest)) = args.split_first() else {
        return Err(USAGE.to_string());
    };
    let kit = Kit::from_env().map_err(|e| e.to_string())?;
    match command.as_str() {
        "list" => {
            for cell in matrix::cells(&kit).map_err(|e| e.to_string())? {
                println!("{}", cell.cell_name());
            }
            Ok(())
        }
        "build" => build(&kit, rest),
        other => Err(format!("unknown command {other}\n{USAGE}")),
    }
}

fn build(kit: &Kit, args: &[String]) -> Result<(), String> {
    let mut out = PathBuf::from("build");
    let mut names = Vec::new();
    let mut words = args.iter();
    while let Some(word) = words.next() {
        if word == "--out" {
            out = PathBuf::from(words.next().ok_or("--out needs a folder")?);
        } else if word.starts_with('-') {
            return Err(format!("unknown option {word}\n{USAGE}"));
        } else {
            names.push(word.clone());
        }
    }

    let cells: Vec<Box<dyn Primitive>> = if names.is_empty() {
        matrix::cells(kit).map_err(|e| e.to_string())?
    } else {
        names
            .iter()
            .map(|name| {
                matrix::by_name(kit, name).map_err(|e| match e {
                    Error::UnknownCell(_) => e.to_string(),
                    _ => format!("cell {name}: {e}"),
                })
            })
            .collect::<Result<_, _>>()?
    };
    for cell in &cells {
        write_views(cell.as_ref(), kit, &out)
            .map_err(|e: Error| format!("cell {}: {e}", cell.cell_name()))?;
        println!("built {}", cell.cell_name());
    }
    Ok(())
}
